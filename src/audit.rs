// ----------------------------------------------------------------------------
// audit.rs : measure, extract, write card, play back, report
// ----------------------------------------------------------------------------

use crate::card::{self, Provenance, RefitCard, REFIT_DEVICE};
use crate::deck;
use crate::kit::Kit;
use crate::playback::{self, Setup};
use crate::report;
use crate::steps::junction_cap::{self, JunctionCapResult};
use crate::worker::Engine;
use crate::Common;
use anyhow::{Context, Result};
use std::path::Path;
use std::time::Instant;

pub const CARD_FILE: &str = "npn13G2_refit.lib";

pub fn job_count(common: &Common) -> usize {
    common.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)).max(1)
}

fn progress(stage: &str, started: Instant) {
    eprintln!("cuvbic: {stage:<10} done in {:.1} s", started.elapsed().as_secs_f64());
}

pub fn run(common: &Common, out: &Path) -> Result<()> {
    let kit = Kit::open(&common.kit, common.pdk_root.as_deref())?;
    let root = &common.root;
    if !deck::template_path(root, "cutoff_ac").is_file() {
        anyhow::bail!("no deck templates under {}; run from the project root or pass --root", root.display());
    }

    // stale outputs go first, so a failed run leaves no card behind
    for name in [CARD_FILE, report::REPORT_FILE, report::FINDINGS_FILE] {
        let path = out.join(name);
        if path.exists() {
            std::fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
        }
    }
    std::fs::create_dir_all(out)?;
    let engine = Engine { kit, run_root: out.join("runs"), cache_root: Some(root.join("build").join("cache")), jobs: job_count(common) };

    // card read
    let started = Instant::now();
    let shipped = card::read_shipped(&engine, root, &common.corner, common.nx, common.temp)?;
    progress("card read", started);

    // measure
    let started = Instant::now();
    let measured = out.join("measured");
    let models = deck::kit_models(&common.corner, common.temp);
    junction_cap::measure(&engine, root, &models, &format!("{} Nx={}", card::DEVICE, common.nx), &measured)?;
    progress("measure", started);

    // extract
    let started = Instant::now();
    let step1 = junction_cap::extract(&measured, &shipped).context("step 1 junction_cap")?;
    progress("extract", started);

    // refitted card
    let mut refit = RefitCard::from_shipped(&shipped);
    apply_step1(&mut refit, &step1)?;
    let header = format!(
        "kit {} corner hbt_{} Nx = {} at {} C, for use at this temperature only (TF holds its value here, while the kit scales TF with temperature)\nvalues from the shipped card as ngspice holds it, except where a step is named",
        engine.kit.name, common.corner, common.nx, common.temp
    );
    let card_path = out.join(CARD_FILE);

    // playback on the cut-off set
    let started = Instant::now();
    let staged = out.join(format!("{CARD_FILE}.staged"));
    refit.write(&staged, &header)?;
    let setup = Setup::kit(common, &out.join("runs"))?;
    // playback decks name the card by path, so their results are never cached
    let playback_engine = Engine { cache_root: None, ..engine.clone() };
    let cutoff = playback::cutoff(&playback_engine, root, &setup, &staged);
    std::fs::remove_file(&staged).ok();
    let cutoff = cutoff?;
    progress("playback", started);

    // report and card
    let started = Instant::now();
    report::write(out, common, &shipped, &refit, &step1, &cutoff)?;
    refit.write(&card_path, &header)?;
    progress("report", started);
    eprintln!("cuvbic: wrote {} ({REFIT_DEVICE}) and {}", card_path.display(), out.join(report::REPORT_FILE).display());
    Ok(())
}

pub fn apply_step1(card: &mut RefitCard, step: &JunctionCapResult) -> Result<()> {
    let provenance = |names: &[String], short: &str| {
        if names.iter().any(|name| name == short) {
            Provenance::NotDetermined(1)
        } else {
            Provenance::Step(1)
        }
    };
    card.set("cbeo", step.oxide.cbeo, provenance(&step.oxide.not_determined, "cbeo"))?;
    card.set("cbco", step.oxide.cbco, provenance(&step.oxide.not_determined, "cbco"))?;
    let groups = [
        (&step.be, ["cje", "pe", "me"]),
        (&step.cs, ["cjcp", "ps", "ms"]),
    ];
    for (fit, names) in groups {
        for (short, name) in ["cj", "p", "m"].iter().zip(names) {
            let value = match *short {
                "cj" => fit.cj,
                "p" => fit.p,
                _ => fit.m,
            };
            let from = provenance(&fit.not_determined, short);
            if from == Provenance::NotDetermined(1) {
                let shipped = card.value(name)?;
                card.set(name, shipped, from)?;
            } else {
                card.set(name, value, from)?;
            }
        }
    }
    let bc_from = |short: &str| provenance(&step.bc.not_determined, short);
    let split = if bc_from("cj") == Provenance::Step(1) { Provenance::StepSplit(1) } else { bc_from("cj") };
    for (name, value) in [("cjc", step.cjc), ("cjep", step.cjep)] {
        let value = if split == Provenance::StepSplit(1) { value } else { card.value(name)? };
        card.set(name, value, split.clone())?;
    }
    for (short, name, value) in [("p", "pc", step.bc.p), ("m", "mc", step.bc.m)] {
        let from = bc_from(short);
        let value = if from == Provenance::Step(1) { value } else { card.value(name)? };
        card.set(name, value, from)?;
    }
    Ok(())
}
