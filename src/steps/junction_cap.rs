// ----------------------------------------------------------------------------
// junction_cap.rs : step 1, oxide terms and junction capacitances
// ----------------------------------------------------------------------------

use super::cutoff_network::{self, Fixed, PointElements, Y2};
use super::{Bias, StepStatus};
use crate::card::ShippedCard;
use crate::deck;
use crate::files::write_atomic;
use crate::fit::{self, Form, Options, Param, Status};
use crate::worker::{Engine, Job, JobResult, Point};
use anyhow::{anyhow, bail, Context, Result};
use nalgebra::Complex;
use std::fmt::Write as _;
use std::path::Path;

// Capacitances are stored in fF in the measured files, as an instrument
// reports them.
pub const FEMTO: f64 = 1e-15;
pub const LOW_FREQUENCY: f64 = 1e8;
pub const HIGH_FREQUENCY: f64 = 2e11;
pub const POINTS_PER_DECADE: u32 = 10;

pub const SWEEPS: [&str; 3] = ["be", "bc", "cs"];
pub const VECTORS: [&str; 5] = ["frequency", "vb1#branch", "vc1#branch", "vb2#branch", "vc2#branch"];

// ============================================================================
// Sweeps
// ============================================================================

fn steps(start: f64, stop: f64, step: f64) -> Vec<f64> {
    let count = ((stop - start) / step).round() as i64;
    (0..=count).map(|index| ((start + index as f64 * step) * 1e6).round() / 1e6).collect()
}

pub fn sweep(name: &str) -> Result<Vec<Bias>> {
    Ok(match name {
        "be" => steps(-1.0, 0.4, 0.1).into_iter().map(|vbe| Bias::from_junctions(vbe, 0.0, 0.0)).collect(),
        "bc" => steps(-1.5, 0.3, 0.1).into_iter().map(|vbc| Bias::from_junctions(0.0, vbc, 0.0)).collect(),
        "cs" => steps(0.0, 3.0, 0.25).into_iter().map(|vcs| Bias::from_junctions(0.0, 0.0, vcs)).collect(),
        _ => bail!("step 1 has no sweep {name}"),
    })
}

pub fn cutoff_points(biases: &[Bias], analysis: &str) -> Vec<Point> {
    biases
        .iter()
        .map(|bias| Point {
            label: bias.label(),
            commands: ["1", "2"]
                .iter()
                .flat_map(|port| {
                    [
                        format!("alter @vb{port}[dc] = {:.6}", bias.vb),
                        format!("alter @vc{port}[dc] = {:.6}", bias.vc),
                        format!("alter @vs{port}[dc] = {:.6}", bias.vs),
                    ]
                })
                .collect(),
            analysis: analysis.to_string(),
            queries: vec![],
        })
        .collect()
}

pub fn cutoff_deck(root: &Path, models: &str, netlist: &str, device: &str) -> Result<String> {
    let template = deck::load(root, "cutoff_ac")?;
    deck::render(
        &template,
        "cutoff_ac",
        &[("device", device.to_string()), ("models", models.to_string()), ("netlist", netlist.to_string())],
    )
}

// ============================================================================
// Measured data
// ============================================================================

#[derive(Clone, Debug)]
pub struct YPoint {
    pub bias: Bias,
    pub frequency: Vec<f64>,
    pub y: Vec<Y2>,
}

#[derive(Clone, Debug)]
pub struct CvPoint {
    pub bias: Bias,
    pub cin: f64,
    pub cfb: f64,
    pub cout: f64,
}

// Y from the two driven copies: port current is minus the source branch current
pub fn y_points(biases: &[Bias], result: &JobResult) -> Result<Vec<YPoint>> {
    if result.points.len() != biases.len() {
        bail!("job {} returned {} of {} points", result.name, result.points.len(), biases.len());
    }
    let mut points = Vec::new();
    for (bias, point) in biases.iter().zip(&result.points) {
        let frequency = point.trace("frequency")?.real.clone();
        let branch = |name: &str| -> Result<Vec<Complex<f64>>> {
            let trace = point.trace(name)?;
            if trace.real.len() != frequency.len() || trace.imag.len() != frequency.len() {
                bail!("point {}: vector {name} has the wrong length", point.label);
            }
            Ok(trace.real.iter().zip(&trace.imag).map(|(re, im)| -Complex::new(*re, *im)).collect())
        };
        let (y11, y21, y12, y22) = (branch("vb1#branch")?, branch("vc1#branch")?, branch("vb2#branch")?, branch("vc2#branch")?);
        let y = (0..frequency.len()).map(|k| [[y11[k], y12[k]], [y21[k], y22[k]]]).collect();
        points.push(YPoint { bias: *bias, frequency, y });
    }
    Ok(points)
}

pub fn cv_from_y(points: &[YPoint]) -> Result<Vec<CvPoint>> {
    points
        .iter()
        .map(|point| {
            let first = *point.frequency.first().ok_or_else(|| anyhow!("point {} has no frequency", point.bias.label()))?;
            if (first - LOW_FREQUENCY).abs() > 1e-6 * LOW_FREQUENCY {
                bail!("point {} starts at {first} Hz, not {LOW_FREQUENCY} Hz", point.bias.label());
            }
            let omega = 2.0 * std::f64::consts::PI * first;
            let y = &point.y[0];
            Ok(CvPoint {
                bias: point.bias,
                cin: cutoff_network::cin(y, omega),
                cfb: cutoff_network::cfb(y, omega),
                cout: cutoff_network::cout(y, omega),
            })
        })
        .collect()
}

const Y_HEADER: &str = "vbe_v,vbc_v,vcs_v,freq_hz,y11_re_s,y11_im_s,y12_re_s,y12_im_s,y21_re_s,y21_im_s,y22_re_s,y22_im_s";
const CV_HEADER: &str = "vbe_v,vbc_v,vcs_v,cin_ff,cfb_ff,cout_ff";

pub fn write_y(path: &Path, points: &[YPoint]) -> Result<()> {
    let mut text = format!("{Y_HEADER}\n");
    for point in points {
        for (frequency, y) in point.frequency.iter().zip(&point.y) {
            let b = &point.bias;
            write!(text, "{:.6},{:.6},{:.6},{frequency:.6e}", b.vbe(), b.vbc(), b.vcs())?;
            for value in [y[0][0], y[0][1], y[1][0], y[1][1]] {
                write!(text, ",{:.12e},{:.12e}", value.re, value.im)?;
            }
            text.push('\n');
        }
    }
    write_atomic(path, &text)
}

pub fn write_cv(path: &Path, points: &[CvPoint]) -> Result<()> {
    let mut text = format!("{CV_HEADER}\n");
    for point in points {
        let b = &point.bias;
        writeln!(
            text,
            "{:.6},{:.6},{:.6},{:.12e},{:.12e},{:.12e}",
            b.vbe(),
            b.vbc(),
            b.vcs(),
            point.cin / FEMTO,
            point.cfb / FEMTO,
            point.cout / FEMTO
        )?;
    }
    write_atomic(path, &text)
}

fn read_rows(path: &Path, header: &str, columns: usize) -> Result<Vec<Vec<f64>>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut lines = text.lines();
    if lines.next().map(str::trim) != Some(header) {
        bail!("{}: header is not '{header}'", path.display());
    }
    let mut rows = Vec::new();
    for (index, line) in lines.enumerate() {
        let values: Vec<f64> = line
            .split(',')
            .map(|field| field.trim().parse::<f64>())
            .collect::<std::result::Result<_, _>>()
            .map_err(|_| anyhow!("{}: line {} is garbled", path.display(), index + 2))?;
        if values.len() != columns || values.iter().any(|v| !v.is_finite()) {
            bail!("{}: line {} has {} fields or a non-finite value", path.display(), index + 2, values.len());
        }
        rows.push(values);
    }
    if rows.is_empty() {
        bail!("{}: no data", path.display());
    }
    Ok(rows)
}

pub fn read_y(path: &Path) -> Result<Vec<YPoint>> {
    let rows = read_rows(path, Y_HEADER, 12)?;
    let mut points: Vec<YPoint> = Vec::new();
    for row in rows {
        let bias = Bias::new(row[0], row[1], row[2]);
        let y = [[Complex::new(row[4], row[5]), Complex::new(row[6], row[7])], [Complex::new(row[8], row[9]), Complex::new(row[10], row[11])]];
        match points.last_mut() {
            Some(last) if last.bias.label() == bias.label() => {
                last.frequency.push(row[3]);
                last.y.push(y);
            }
            _ => points.push(YPoint { bias, frequency: vec![row[3]], y: vec![y] }),
        }
    }
    Ok(points)
}

pub fn read_cv(path: &Path) -> Result<Vec<CvPoint>> {
    let rows = read_rows(path, CV_HEADER, 6)?;
    Ok(rows
        .iter()
        .map(|row| CvPoint {
            bias: Bias::new(row[0], row[1], row[2]),
            cin: row[3] * FEMTO,
            cfb: row[4] * FEMTO,
            cout: row[5] * FEMTO,
        })
        .collect())
}

// ============================================================================
// Measure
// ============================================================================

pub fn measure(engine: &Engine, root: &Path, models: &str, device: &str, folder: &Path) -> Result<()> {
    let text = cutoff_deck(root, models, "", device)?;
    let analysis = format!("ac dec {POINTS_PER_DECADE} {LOW_FREQUENCY:e} {HIGH_FREQUENCY:e}");
    let mut jobs = Vec::new();
    let mut biases = Vec::new();
    for name in SWEEPS {
        let sweep_biases = sweep(name)?;
        jobs.push(Job {
            name: format!("cutoff_{name}"),
            deck: text.clone(),
            points: cutoff_points(&sweep_biases, &analysis),
            vectors: VECTORS.iter().map(|v| v.to_string()).collect(),
            capture_output: false,
        });
        biases.push(sweep_biases);
    }
    let results = engine.run_all(&jobs);
    for ((name, sweep_biases), result) in SWEEPS.iter().zip(&biases).zip(results) {
        let result = result.with_context(|| format!("step 1 sweep {name} failed"))?;
        let points = y_points(sweep_biases, &result)?;
        write_y(&folder.join(format!("cutoff_y_{name}.csv")), &points)?;
        write_cv(&folder.join(format!("cutoff_cv_{name}.csv")), &cv_from_y(&points)?)?;
    }
    Ok(())
}

// ============================================================================
// Oxide search
// ============================================================================

#[derive(Clone, Debug)]
pub struct OxideFit {
    pub cbeo: f64,
    pub cbco: f64,
    pub status: Status,
    pub rms: f64,
    pub iterations: usize,
    pub not_determined: Vec<String>,
    pub points: usize,
}

pub fn fixed_elements(card: &ShippedCard) -> Result<Fixed> {
    let value = |name: &str| card.value(name);
    let element = |name: &str| card.elements.get(name).copied().ok_or_else(|| anyhow!("shipped card has no element {name}"));
    let cjc = value("cjc")?;
    let cjep = value("cjep")?;
    Ok(Fixed {
        rbx: value("rbx")?,
        re: value("re")?,
        rcx: value("rcx")?,
        rci: value("rci")?,
        rbp: value("rbp")?,
        rs: value("rs")?,
        rsub: element("rsub")?,
        csub: element("csub")?,
        wbe: value("wbe")?,
        cjc_share: cjc / (cjc + cjep),
    })
}

// The oxide terms sit between the external nodes, outside every series
// resistance, so they add susceptance but no conductance. Each bias point
// gets its own junction capacitances and intrinsic base resistance (RBI/qb
// moves with bias); only CBEO and CBCO are shared.
pub fn oxide_search(points: &[YPoint], fixed: &Fixed, rbi_start: f64) -> Result<OxideFit> {
    if points.is_empty() {
        bail!("oxide search has no data");
    }
    let cv = cv_from_y(points)?;
    let at_zero = |select: fn(&CvPoint) -> f64| -> f64 {
        cv.iter()
            .min_by(|a, b| (a.bias.vbe().abs() + a.bias.vbc().abs()).total_cmp(&(b.bias.vbe().abs() + b.bias.vbc().abs())))
            .map(select)
            .unwrap_or(0.0)
    };
    let cbeo_start = 0.1 * at_zero(|p| p.cin);
    let cbco_start = 0.1 * at_zero(|p| p.cfb);
    if cbeo_start <= 0.0 || cbco_start <= 0.0 {
        bail!("cut-off data give no positive capacitance at zero bias");
    }

    let mut params = vec![
        Param { name: "cbeo".into(), start: cbeo_start, form: Form::Log },
        Param { name: "cbco".into(), start: cbco_start, form: Form::Log },
    ];
    for point in &cv {
        let label = point.bias.label();
        let floor = |value: f64, total: f64| value.max(0.05 * total).max(1e-18);
        params.push(Param { name: format!("cje@{label}"), start: floor(point.cin - cbeo_start, point.cin), form: Form::Log });
        params.push(Param { name: format!("cbc@{label}"), start: floor(point.cfb - cbco_start, point.cfb), form: Form::Log });
        params.push(Param { name: format!("ccs@{label}"), start: floor(point.cout, point.cout), form: Form::Log });
        params.push(Param { name: format!("rbi@{label}"), start: rbi_start, form: Form::Log });
    }

    let residual = |values: &[f64]| -> Result<Vec<f64>> {
        let mut out = Vec::with_capacity(points.len() * points[0].frequency.len() * 8);
        for (index, point) in points.iter().enumerate() {
            let base = 2 + 4 * index;
            let elements = PointElements { cje: values[base], cbc: values[base + 1], ccs: values[base + 2], rbi: values[base + 3] };
            for (frequency, measured) in point.frequency.iter().zip(&point.y) {
                let omega = 2.0 * std::f64::consts::PI * frequency;
                let model = cutoff_network::two_port(fixed, values[0], values[1], &elements, omega)
                    .ok_or_else(|| anyhow!("singular network"))?;
                for i in 0..2 {
                    for j in 0..2 {
                        let scale = measured[i][j].norm();
                        let difference = (model[i][j] - measured[i][j]) / scale;
                        out.push(difference.re);
                        out.push(difference.im);
                    }
                }
            }
        }
        Ok(out)
    };

    let options = Options { max_iterations: 60, parallel: true, sensitivity_floor: 1e-9, residual_scale: Some(1.0), ..Options::default() };
    let outcome = fit::fit(&params, residual, &options)?;
    let not_determined = outcome.not_determined.iter().filter(|name| !name.contains('@')).cloned().collect();
    Ok(OxideFit {
        cbeo: outcome.values[0],
        cbco: outcome.values[1],
        status: outcome.status,
        rms: outcome.rms,
        iterations: outcome.iterations,
        not_determined,
        points: points.len(),
    })
}

// ============================================================================
// Junction line fit
// ============================================================================

#[derive(Clone, Debug)]
pub struct JunctionFit {
    pub cj: f64,
    pub p: f64,
    pub m: f64,
    pub status: Status,
    pub rms: f64,
    pub used: Vec<(f64, f64)>,
    pub not_determined: Vec<String>,
}

const P_RANGE: (f64, f64) = (0.1, 2.0);
const M_RANGE: (f64, f64) = (0.005, 0.99);

// Best straight line of ln C against ln(1 - V/P) for one trial P
fn line_at(points: &[(f64, f64)], p: f64) -> Option<(f64, f64, f64)> {
    if points.iter().any(|(v, c)| *v >= p || *c <= 0.0) {
        return None;
    }
    let x: Vec<f64> = points.iter().map(|(v, _)| (1.0 - v / p).ln()).collect();
    let y: Vec<f64> = points.iter().map(|(_, c)| c.ln()).collect();
    let line = fit::fit_line(&x, &y).ok()?;
    Some((line.intercept.exp(), -line.slope, line.rms))
}

// Junction voltage V (forward positive) against junction capacitance. The
// fit starts from the scan of the straight-line rms over P, then refines
// CJ, P and M together in log residuals.
pub fn fit_power_law(points: &[(f64, f64)]) -> Result<JunctionFit> {
    if points.len() < 4 {
        bail!("junction fit needs 4 points or more, got {}", points.len());
    }
    let v_max = points.iter().map(|(v, _)| *v).fold(f64::MIN, f64::max);
    let low = P_RANGE.0.max(v_max + 1e-3);
    if low >= P_RANGE.1 {
        bail!("junction fit: bias {v_max} V leaves no room for the built-in potential");
    }

    // straight-line scan for the start
    let mut best: Option<(f64, f64, f64, f64)> = None;
    let scan = 200;
    for index in 0..=scan {
        let p = low * (P_RANGE.1 / low).powf(index as f64 / scan as f64);
        if let Some((cj, m, rms)) = line_at(points, p) {
            if best.map_or(true, |b| rms < b.3) {
                best = Some((cj, p, m, rms));
            }
        }
    }
    let (cj0, p0, m0, _) = best.ok_or_else(|| anyhow!("junction fit: no straight line through the data"))?;
    let p0 = p0.clamp(low + 1e-3 * (P_RANGE.1 - low), P_RANGE.1 - 1e-3 * (P_RANGE.1 - low));
    let m0 = m0.clamp(M_RANGE.0 * 1.01, M_RANGE.1 * 0.99);

    let params = [
        Param { name: "cj".into(), start: cj0, form: Form::Log },
        Param { name: "p".into(), start: p0, form: Form::Bounded { low: P_RANGE.0, high: P_RANGE.1 } },
        Param { name: "m".into(), start: m0, form: Form::Bounded { low: M_RANGE.0, high: M_RANGE.1 } },
    ];
    let residual = |values: &[f64]| -> Result<Vec<f64>> {
        let (cj, p, m) = (values[0], values[1], values[2]);
        points
            .iter()
            .map(|(v, c)| {
                if *v >= p {
                    bail!("trial P {p} below the bias {v}");
                }
                Ok((cj * (1.0 - v / p).powf(-m)).ln() - c.ln())
            })
            .collect()
    };
    let options = Options { max_iterations: 200, sensitivity_floor: 1e-7, residual_scale: Some(1.0), ..Options::default() };
    let outcome = fit::fit(&params, residual, &options)?;
    Ok(JunctionFit {
        cj: outcome.values[0],
        p: outcome.values[1],
        m: outcome.values[2],
        status: outcome.status,
        rms: outcome.rms,
        used: points.to_vec(),
        not_determined: outcome.not_determined,
    })
}

// Fit to the points up to half the built-in potential, which the fit itself
// gives, so the window is iterated until it holds the same points.
pub fn fit_junction(points: &[(f64, f64)]) -> Result<JunctionFit> {
    let mut window: Vec<(f64, f64)> = points.iter().copied().filter(|(v, _)| *v <= 0.0).collect();
    let mut last = fit_power_law(&window)?;
    for _ in 0..5 {
        let next: Vec<(f64, f64)> = points.iter().copied().filter(|(v, _)| *v <= 0.5 * last.p).collect();
        if next.len() == window.len() {
            return Ok(last);
        }
        window = next;
        last = fit_power_law(&window)?;
    }
    last.status = Status::NotConverged;
    Ok(last)
}

// ============================================================================
// Step 1
// ============================================================================

#[derive(Clone, Debug)]
pub struct JunctionCapResult {
    pub oxide: OxideFit,
    pub be: JunctionFit,
    pub bc: JunctionFit,
    pub cs: JunctionFit,
    pub cjc: f64,
    pub cjep: f64,
    pub line_cbeo: f64,
    pub line_scan: Vec<(f64, f64)>,
    pub be_points: Vec<CvPoint>,
    pub bc_points: Vec<CvPoint>,
    pub cs_points: Vec<CvPoint>,
    pub status: StepStatus,
}

pub fn extract(folder: &Path, card: &ShippedCard) -> Result<JunctionCapResult> {
    let fixed = fixed_elements(card)?;

    // oxide terms from the Y parameters over frequency
    let mut y_all = Vec::new();
    for name in SWEEPS {
        y_all.extend(read_y(&folder.join(format!("cutoff_y_{name}.csv")))?);
    }
    let oxide = oxide_search(&y_all, &fixed, card.value("rbi")?)?;

    // junction lines with the oxide term fixed
    let be_points = read_cv(&folder.join("cutoff_cv_be.csv"))?;
    let bc_points = read_cv(&folder.join("cutoff_cv_bc.csv"))?;
    let cs_points = read_cv(&folder.join("cutoff_cv_cs.csv"))?;
    let be_data: Vec<(f64, f64)> = be_points.iter().map(|p| (p.bias.vbe(), p.cin - oxide.cbeo)).collect();
    let bc_data: Vec<(f64, f64)> = bc_points.iter().map(|p| (p.bias.vbc(), p.cfb - oxide.cbco)).collect();
    let cs_data: Vec<(f64, f64)> = cs_points.iter().map(|p| (-p.bias.vcs(), p.cout)).collect();
    let be = fit_junction(&be_data).context("base-emitter junction fit")?;
    let bc = fit_junction(&bc_data).context("base-collector junction fit")?;
    let cs = fit_junction(&cs_data).context("substrate-collector junction fit")?;
    let cjc = bc.cj * fixed.cjc_share;
    let cjep = bc.cj * (1.0 - fixed.cjc_share);

    // the paper's straight-line criterion alone
    let (line_cbeo, line_scan) = line_criterion(&be_points, be.p)?;

    let statuses = [oxide.status, be.status, bc.status, cs.status];
    let status = if statuses.iter().all(|s| *s == Status::Converged) {
        StepStatus::Converged
    } else if statuses.iter().any(|s| *s == Status::Failed) {
        StepStatus::Failed
    } else {
        StepStatus::NotConverged
    };
    Ok(JunctionCapResult { oxide, be, bc, cs, cjc, cjep, line_cbeo, line_scan, be_points, bc_points, cs_points, status })
}

// Oxide value at which C - Cbeo is the straightest line on log-log axes
pub fn line_criterion(points: &[CvPoint], p_fit: f64) -> Result<(f64, Vec<(f64, f64)>)> {
    let window: Vec<&CvPoint> = points.iter().filter(|p| p.bias.vbe() <= 0.5 * p_fit).collect();
    let c_min = window.iter().map(|p| p.cin).fold(f64::MAX, f64::min);
    let mut scan = Vec::new();
    let count = 120;
    for index in 0..count {
        let oxide = -0.3 * c_min + 0.9 * c_min * index as f64 / count as f64;
        let data: Vec<(f64, f64)> = window.iter().map(|p| (p.bias.vbe(), p.cin - oxide)).collect();
        if let Ok(fit) = fit_power_law(&data) {
            scan.push((oxide, fit.rms));
        }
    }
    let best = scan.iter().copied().min_by(|a, b| a.1.total_cmp(&b.1)).ok_or_else(|| anyhow!("straight-line criterion found no line"))?;
    Ok((best.0, scan))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fixed() -> Fixed {
        Fixed { rbx: 25.9, re: 28.5, rcx: 52.0, rci: 51.6, rbp: 22.0, rs: 1.0, rsub: 400.0, csub: 21.5e-15, wbe: 1.0, cjc_share: 0.3 }
    }

    fn power(cj: f64, p: f64, m: f64, v: f64) -> f64 {
        cj * (1.0 - v / p).powf(-m)
    }

    // ME = 0.12 makes C - CBEO nearly flat, which is the case where the
    // straight-line criterion alone barely sees the oxide term.
    fn synthetic(cbeo: f64, cbco: f64) -> Vec<YPoint> {
        let mut points = Vec::new();
        for name in SWEEPS {
            for bias in sweep(name).unwrap() {
                let elements = PointElements {
                    cje: power(2.2e-15, 0.92, 0.12, bias.vbe()),
                    cbc: power(1.27e-15, 0.56, 0.12, bias.vbc()),
                    ccs: power(1.5e-15, 0.46, 0.23, -bias.vcs()),
                    rbi: 82.0 * (1.0 - 0.15 * bias.vbe()),
                };
                let frequency: Vec<f64> = (0..=34).map(|k| LOW_FREQUENCY * 10f64.powf(k as f64 / 10.0)).collect();
                let y = frequency
                    .iter()
                    .map(|f| cutoff_network::two_port(&fixed(), cbeo, cbco, &elements, 2.0 * std::f64::consts::PI * f).unwrap())
                    .collect();
                points.push(YPoint { bias, frequency, y });
            }
        }
        points
    }

    #[test]
    fn oxide_recovered_from_synthetic_me_012() {
        let points = synthetic(0.2e-15, 0.59e-15);
        let oxide = oxide_search(&points, &fixed(), 60.0).unwrap();
        assert_eq!(oxide.status, Status::Converged);
        assert!((oxide.cbeo / 0.2e-15 - 1.0).abs() < 1e-3, "CBEO {}", oxide.cbeo);
        assert!((oxide.cbco / 0.59e-15 - 1.0).abs() < 1e-3, "CBCO {}", oxide.cbco);

        let cv = cv_from_y(&points).unwrap();
        let be: Vec<(f64, f64)> = cv.iter().filter(|p| p.bias.vbc() == 0.0 && p.bias.vcs() <= p.bias.vbe().max(0.0) + 1e-9).map(|p| (p.bias.vbe(), p.cin - oxide.cbeo)).collect();
        let fit = fit_junction(&be).unwrap();
        assert!((fit.cj / 2.2e-15 - 1.0).abs() < 2e-3, "CJE {}", fit.cj);
        assert!((fit.m - 0.12).abs() < 2e-3, "ME {}", fit.m);
    }

    #[test]
    fn power_law_recovered_within_half_the_built_in_potential() {
        let points: Vec<(f64, f64)> = (0..15).map(|k| -1.0 + 0.1 * k as f64).map(|v| (v, power(1.5e-15, 0.46, 0.23, v))).collect();
        let fit = fit_junction(&points).unwrap();
        assert_eq!(fit.status, Status::Converged);
        assert!(fit.used.iter().all(|(v, _)| *v <= 0.5 * fit.p));
        assert!((fit.p - 0.46).abs() < 1e-4 && (fit.m - 0.23).abs() < 1e-4);
    }

    #[test]
    fn junction_fit_refuses_too_few_points() {
        assert!(fit_power_law(&[(-1.0, 1e-15), (-0.5, 1.1e-15), (0.0, 1.2e-15)]).is_err());
    }

    #[test]
    fn measured_files_round_trip_and_garbled_files_fail() {
        let folder = std::env::temp_dir().join(format!("cuvbic_cv_{}", std::process::id()));
        let points = synthetic(0.2e-15, 0.59e-15);
        let y_path = folder.join("y.csv");
        let cv_path = folder.join("cv.csv");
        write_y(&y_path, &points[..3]).unwrap();
        write_cv(&cv_path, &cv_from_y(&points[..3]).unwrap()).unwrap();
        let back = read_cv(&cv_path).unwrap();
        assert!((back[0].cin / cv_from_y(&points[..1]).unwrap()[0].cin - 1.0).abs() < 1e-9);
        assert_eq!(read_y(&y_path).unwrap().len(), 3);

        let text = std::fs::read_to_string(&cv_path).unwrap();
        std::fs::write(&cv_path, text.replace(",", ";")).unwrap();
        assert!(read_cv(&cv_path).is_err());
        let text = std::fs::read_to_string(&y_path).unwrap();
        std::fs::write(&y_path, &text[..text.len() / 2]).unwrap();
        assert!(read_y(&y_path).is_err());
        assert!(read_cv(&folder.join("missing.csv")).is_err());
        std::fs::remove_dir_all(&folder).ok();
    }
}
