// ----------------------------------------------------------------------------
// playback.rs : refitted card against shipped card on unseen sets
// ----------------------------------------------------------------------------

use crate::card::REFIT_DEVICE;
use crate::deck;
use crate::figures::{self, Sample, Worst};
use crate::kit::Kit;
use crate::steps::junction_cap::{self, CvPoint};
use crate::steps::Bias;
use crate::worker::{Engine, Job};
use crate::Common;
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

pub const CUTOFF_SET: &str = "tests/cases/cutoff_playback.csv";
pub const SHIPPED_CELL: &str = "hbt_dut";

// Where the decks get their models and cells
pub struct Setup {
    pub models: String,
    pub cells: String,
    pub run_root: PathBuf,
}

impl Setup {
    // Under signoff the header and netlist it hands over are used, so the
    // shipped side is the committed cell netlist at signoff's corner.
    pub fn from_environment(common: &Common, out: &Path) -> Result<Setup> {
        match (std::env::var("SIGNOFF_HEADER"), std::env::var("SIGNOFF_NETLIST")) {
            (Ok(header), Ok(netlist)) => {
                let directory = std::env::var("SIGNOFF_DIR").map(PathBuf::from).unwrap_or_else(|_| out.to_path_buf());
                for path in [&header, &netlist] {
                    if !Path::new(path).is_file() {
                        bail!("signoff file {path} is missing");
                    }
                }
                Ok(Setup { models: format!(".include {header}"), cells: format!(".include {netlist}"), run_root: directory.join("runs") })
            }
            _ => Setup::kit(common, &out.join("runs")),
        }
    }

    pub fn kit(common: &Common, run_root: &Path) -> Result<Setup> {
        let cell = common.root.join("cells").join(format!("{SHIPPED_CELL}.sp"));
        let cell = cell.canonicalize().with_context(|| format!("cannot find {}", cell.display()))?;
        Ok(Setup {
            models: deck::kit_models(&common.corner, common.temp),
            cells: format!(".include {}", cell.display()),
            run_root: run_root.to_path_buf(),
        })
    }
}

// ============================================================================
// Cut-off set
// ============================================================================

pub fn read_cutoff_set(path: &Path) -> Result<Vec<Bias>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read case file {}", path.display()))?;
    let mut lines = text.lines().filter(|line| !line.trim().is_empty() && !line.starts_with('#'));
    if lines.next().map(str::trim) != Some("vbe_v,vbc_v") {
        bail!("{}: header is not 'vbe_v,vbc_v'", path.display());
    }
    let mut biases = Vec::new();
    for line in lines {
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        let parsed: Vec<f64> = fields.iter().filter_map(|f| f.parse::<f64>().ok()).filter(|v| v.is_finite()).collect();
        if fields.len() != 2 || parsed.len() != 2 {
            bail!("{}: garbled line '{line}'", path.display());
        }
        biases.push(Bias::from_junctions(parsed[0], parsed[1], 0.0));
    }
    if biases.is_empty() {
        bail!("{}: no bias points", path.display());
    }
    Ok(biases)
}

#[derive(Clone, Debug)]
pub struct CutoffFigures {
    pub cin: Worst,
    pub cfb: Worst,
    pub cout: Worst,
    pub shipped: Vec<CvPoint>,
}

impl CutoffFigures {
    pub fn all(&self) -> [&Worst; 3] {
        [&self.cin, &self.cfb, &self.cout]
    }
}

pub fn cutoff_readings(engine: &Engine, root: &Path, setup: &Setup, cells: &str, device: &str, name: &str, biases: &[Bias]) -> Result<Vec<CvPoint>> {
    let text = junction_cap::cutoff_deck(root, &setup.models, cells, device)?;
    let analysis = format!("ac lin 1 {:e} {:e}", junction_cap::LOW_FREQUENCY, junction_cap::LOW_FREQUENCY);
    let job = Job {
        name: name.to_string(),
        deck: text,
        points: junction_cap::cutoff_points(biases, &analysis),
        vectors: junction_cap::VECTORS.iter().map(|v| v.to_string()).collect(),
        capture_output: false,
    };
    let result = engine.run_one(&job)?;
    junction_cap::cv_from_y(&junction_cap::y_points(biases, &result)?)
}

pub fn cutoff(engine: &Engine, root: &Path, setup: &Setup, card: &Path) -> Result<CutoffFigures> {
    let biases = read_cutoff_set(&root.join(CUTOFF_SET))?;
    let card = card.canonicalize().with_context(|| format!("cannot find the refitted card {}", card.display()))?;
    let refit_cells = format!("{}\n.include {}", setup.cells, card.display());
    let shipped = cutoff_readings(engine, root, setup, &setup.cells, SHIPPED_CELL, "playback_cutoff_shipped", &biases)
        .context("cutoff playback of the shipped card")?;
    let refit = cutoff_readings(engine, root, setup, &refit_cells, REFIT_DEVICE, "playback_cutoff_refit", &biases)
        .context("cutoff playback of the refitted card")?;
    cutoff_figures(shipped, refit)
}

pub fn cutoff_figures(shipped: Vec<CvPoint>, refit: Vec<CvPoint>) -> Result<CutoffFigures> {
    if shipped.len() != refit.len() {
        bail!("cutoff playback: {} shipped points against {} refit points", shipped.len(), refit.len());
    }
    let samples = |select: fn(&CvPoint) -> f64| -> Vec<Sample> {
        shipped
            .iter()
            .zip(&refit)
            .map(|(a, b)| Sample { label: a.bias.label(), shipped: select(a), refit: select(b) })
            .collect()
    };
    Ok(CutoffFigures {
        cin: figures::worst("cin_worst_pct", &samples(|p| p.cin))?,
        cfb: figures::worst("cfb_worst_pct", &samples(|p| p.cfb))?,
        cout: figures::worst("cout_worst_pct", &samples(|p| p.cout))?,
        shipped,
    })
}

// ============================================================================
// Bench command
// ============================================================================

pub fn run_command(common: &Common, card: &Path, out: &Path) -> Result<i32> {
    let kit = Kit::open(&common.kit, common.pdk_root.as_deref())?;
    let setup = Setup::from_environment(common, out)?;
    let engine = Engine { kit, run_root: setup.run_root.clone(), cache_root: None, jobs: crate::audit::job_count(common) };
    let figures = cutoff(&engine, &common.root, &setup, card)?;
    for worst in figures.all() {
        println!("{} = {:.4}", worst.name, worst.percent);
        eprintln!("cuvbic: {} worst at {}", worst.name, worst.label);
    }
    Ok(0)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::card::{self, RefitCard};
    use crate::worker::Point;
    use std::process::Command;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("cuvbic_{name}_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    // Kit from $PDK_ROOT; a missing kit fails the test rather than skipping it
    fn engine(name: &str) -> Engine {
        let kit = Kit::open(crate::kit::KIT_NAME, None).expect("PDK_ROOT must name a kit holding ihp-sg13g2");
        Engine { kit, run_root: scratch(name), cache_root: None, jobs: 2 }
    }

    fn kit_setup(folder: &Path) -> Setup {
        let common = Common { kit: crate::kit::KIT_NAME.into(), pdk_root: None, corner: "typ".into(), nx: 1, temp: 27.0, jobs: None, root: root() };
        Setup::kit(&common, folder).unwrap()
    }

    #[test]
    fn cutoff_readings_match_hand_calculation() {
        let engine = engine("hand");
        let shipped = card::read_shipped(&engine, &root(), "typ", 1, 27.0).unwrap();
        let value = |name: &str| shipped.value(name).unwrap();
        let bias = Bias::from_junctions(-0.5, -0.5, 0.0);
        let setup = kit_setup(&engine.run_root);
        let reading = &cutoff_readings(&engine, &root(), &setup, &setup.cells, SHIPPED_CELL, "hand", &[bias]).unwrap()[0];

        let cin = value("cbeo") + value("cje") * (1.0 - bias.vbe() / value("pe")).powf(-value("me"));
        let cfb = value("cbco") + (value("cjc") + value("cjep")) * (1.0 - bias.vbc() / value("pc")).powf(-value("mc"));
        let cout = value("cjcp") * (1.0 + bias.vcs() / value("ps")).powf(-value("ms"));
        assert!(bias.vcs() > 0.4);
        for (name, simulated, hand) in [("cin", reading.cin, cin), ("cfb", reading.cfb, cfb), ("cout", reading.cout, cout)] {
            assert!((simulated / hand - 1.0).abs() < 0.01, "{name}: ngspice {simulated:e} against hand {hand:e}");
        }
    }

    #[test]
    fn cutoff_point_matches_batch_ngspice() {
        let engine = engine("batch");
        let setup = kit_setup(&engine.run_root);
        let bias = Bias::from_junctions(-0.45, -0.35, 0.0);
        let shared = &cutoff_readings(&engine, &root(), &setup, &setup.cells, SHIPPED_CELL, "shared", &[bias]).unwrap()[0];

        // the same deck and points, run by ngspice -b from the run folder
        let folder = engine.run_root.join("shared");
        let output = Command::new("ngspice")
            .arg("-b")
            .arg(crate::worker::BATCH_FILE)
            .current_dir(&folder)
            .env("PDK", "ihp-sg13g2")
            .output()
            .expect("ngspice must be on PATH");
        let stdout = String::from_utf8_lossy(&output.stdout);
        let current = |name: &str| -> nalgebra::Complex<f64> {
            let line = stdout.lines().find(|l| l.trim_start().starts_with(&format!("{name} ="))).unwrap_or_else(|| panic!("no {name} in\n{stdout}"));
            let (re, im) = line.split_once('=').unwrap().1.trim().split_once(',').unwrap();
            -nalgebra::Complex::new(re.trim().parse::<f64>().unwrap(), im.trim().parse::<f64>().unwrap())
        };
        let y = [[current("vb1#branch"), current("vb2#branch")], [current("vc1#branch"), current("vc2#branch")]];
        let omega = 2.0 * std::f64::consts::PI * 1e8;
        use crate::steps::cutoff_network as net;
        for (name, shared, batch) in [("cin", shared.cin, net::cin(&y, omega)), ("cfb", shared.cfb, net::cfb(&y, omega)), ("cout", shared.cout, net::cout(&y, omega))] {
            assert!((shared / batch - 1.0).abs() < 1e-6, "{name}: shared {shared:e} against batch {batch:e}");
        }
    }

    #[test]
    fn carried_card_plays_back_the_shipped_card() {
        let engine = engine("carried");
        let shipped = card::read_shipped(&engine, &root(), "typ", 1, 27.0).unwrap();
        let names: Vec<&str> = shipped.findings.iter().map(|f| f.parameter.as_str()).collect();
        assert_eq!(names, vec!["cth", "xrbi", "xrci"]);

        let refit = RefitCard::from_shipped(&shipped);
        let path = engine.run_root.join("carried.lib");
        refit.write(&path, "carried card").unwrap();
        let setup = kit_setup(&engine.run_root);
        let biases = [Bias::from_junctions(-0.95, 0.35, 0.0), Bias::from_junctions(0.35, -0.95, 0.0)];
        let a = cutoff_readings(&engine, &root(), &setup, &setup.cells, SHIPPED_CELL, "a", &biases).unwrap();
        let cells = format!("{}\n.include {}", setup.cells, path.display());
        let b = cutoff_readings(&engine, &root(), &setup, &cells, REFIT_DEVICE, "b", &biases).unwrap();
        let figures = cutoff_figures(a, b).unwrap();
        for worst in figures.all() {
            assert!(worst.percent < 1e-6, "{} {}", worst.name, worst.percent);
        }
    }

    // From PE = 3, where Cin barely depends on PE, the first steps overshoot
    // below zero, where the card gives NaN and the run is refused.
    #[test]
    fn fit_goes_on_when_ngspice_refuses_a_trial() {
        use crate::fit::{self, Form, Options, Param, Status};
        use std::sync::atomic::{AtomicUsize, Ordering};
        let engine = engine("refused");
        let shipped = card::read_shipped(&engine, &root(), "typ", 1, 27.0).unwrap();
        let setup = kit_setup(&engine.run_root);
        let biases: Vec<Bias> = [-1.0, -0.5, 0.0, 0.3].iter().map(|v| Bias::from_junctions(*v, 0.0, 0.0)).collect();
        let target = cutoff_readings(&engine, &root(), &setup, &setup.cells, SHIPPED_CELL, "target", &biases).unwrap();

        let trials = AtomicUsize::new(0);
        let residual = |values: &[f64]| -> Result<Vec<f64>> {
            let index = trials.fetch_add(1, Ordering::SeqCst);
            let mut trial = RefitCard::from_shipped(&shipped);
            trial.set("pe", values[0], card::Provenance::Step(1))?;
            let path = engine.run_root.join(format!("trial_{index}.lib"));
            trial.write(&path, "trial card")?;
            let cells = format!("{}\n.include {}", setup.cells, path.display());
            let readings = cutoff_readings(&engine, &root(), &setup, &cells, REFIT_DEVICE, &format!("trial_{index}"), &biases)?;
            Ok(readings.iter().zip(&target).map(|(a, b)| (a.cin / b.cin).ln()).collect())
        };
        let params = [Param { name: "pe".into(), start: 3.0, form: Form::Linear }];
        let options = Options { max_iterations: 40, residual_scale: Some(1.0), ..Options::default() };
        let outcome = fit::fit(&params, residual, &options).unwrap();
        assert!(outcome.rejected_trials >= 1, "no trial was refused: {outcome:?}");
        assert_eq!(outcome.status, Status::Converged);
        assert!((outcome.values[0] / shipped.value("pe").unwrap() - 1.0).abs() < 1e-3, "{outcome:?}");
    }

    #[test]
    fn ngspice_error_names_deck_and_point() {
        let engine = engine("error");
        let setup = kit_setup(&engine.run_root);
        let text = junction_cap::cutoff_deck(&root(), &setup.models, &setup.cells, SHIPPED_CELL).unwrap();
        let job = Job {
            name: "bad_alter".into(),
            deck: text.clone(),
            points: vec![Point { label: "p7".into(), commands: vec!["alter @vnone[dc] = 1".into()], analysis: "op".into(), queries: vec![] }],
            vectors: vec!["vb1#branch".into()],
            capture_output: false,
        };
        let error = format!("{:#}", engine.run_one(&job).unwrap_err());
        assert!(error.contains("bad_alter/deck.sp") && error.contains("p7"), "{error}");

        let quit = Job { name: "quit".into(), points: vec![Point { label: "p2".into(), commands: vec![], analysis: "quit".into(), queries: vec![] }], ..job.clone() };
        let error = format!("{:#}", engine.run_one(&quit).unwrap_err());
        assert!(error.contains("exited") && error.contains("p2"), "{error}");

        let silent = Job { name: "no_data".into(), points: vec![Point { label: "p1".into(), commands: vec![], analysis: "echo nothing".into(), queries: vec![] }], ..job };
        let error = format!("{:#}", engine.run_one(&silent).unwrap_err());
        assert!(error.contains("no data") && error.contains("p1"), "{error}");
    }

    #[test]
    fn garbled_case_file_is_an_error() {
        let folder = scratch("cases");
        let path = folder.join("set.csv");
        std::fs::write(&path, "vbe_v,vbc_v\n0.1,0.2\n0.3;0.4\n").unwrap();
        assert!(read_cutoff_set(&path).is_err());
        std::fs::write(&path, "vbe,vbc\n0.1,0.2\n").unwrap();
        assert!(read_cutoff_set(&path).is_err());
        std::fs::write(&path, "vbe_v,vbc_v\n").unwrap();
        assert!(read_cutoff_set(&path).is_err());
        assert!(read_cutoff_set(&folder.join("none.csv")).is_err());
        assert_eq!(read_cutoff_set(&root().join(CUTOFF_SET)).unwrap().len(), 196);
    }
}
