// ----------------------------------------------------------------------------
// mod.rs : findings report, findings table and figures
// ----------------------------------------------------------------------------

pub mod plot;

use crate::card::{Provenance, RefitCard, ShippedCard};
use crate::figures::{self, Worst};
use crate::files::write_atomic;
use crate::playback::CutoffFigures;
use crate::steps::junction_cap::{CvPoint, JunctionCapResult, JunctionFit};
use crate::Common;
use anyhow::Result;
use plot::{Axes, Series, Style};
use std::fmt::Write as _;
use std::path::Path;

pub const REPORT_FILE: &str = "report.md";
pub const FINDINGS_FILE: &str = "findings.csv";
pub const DIFFERENCE_LIMIT_PCT: f64 = 5.0;
pub const PLAYBACK_LIMIT_PCT: f64 = 5.0;

const STEP1_PARAMETERS: [&str; 12] = ["cbeo", "cje", "pe", "me", "cbco", "cjc", "cjep", "pc", "mc", "cjcp", "ps", "ms"];

// Steps and sets of the method that this release does not run yet
const NOT_RUN: &[&str] = &[
    "step 2 early_voltage (VEF, VER carried)",
    "step 3 forward_gummel (IS, NF, IBEI, NEI, IBEN, NEN carried)",
    "step 4 reverse_gummel (NR, ISP, NFP, IBCIP, NCIP, IBCNP, NCNP, IBCI, NCI, IBCN, NCN, IKP carried)",
    "step 5 access_resistance (RBX, RE, RCX carried; step 1 uses the shipped values)",
    "step 6 knee_current (IKF carried)",
    "step 7 thermal (RTH carried)",
    "step 8 activation_energy (estimate not computed)",
    "step 9 epi_layer (RCI, GAMM, VO, HRCF, IKR, AVC1, AVC2 carried)",
    "step 10 hybrid_pi (RBI, TF, TD, QCO, Rsub, Csub carried; CJC:CJEP split taken from the shipped card)",
    "added steps 11 to 13 (XTF, ITF, VTF, TR, CTH, EA carried)",
    "refits of steps 3, 4, 6 and 7",
    "playback sets dc_forward, dc_reverse, ac and buffer",
    "attribution of each finding to the playback figure it degrades",
];

pub fn relative_pct(shipped: f64, refit: f64) -> Option<f64> {
    (shipped != 0.0).then(|| 100.0 * (refit - shipped) / shipped.abs())
}

pub fn write(out: &Path, common: &Common, shipped: &ShippedCard, refit: &RefitCard, step1: &JunctionCapResult, cutoff: &CutoffFigures) -> Result<()> {
    let plots = out.join("plots");
    write_plots(&plots, step1, cutoff)?;

    let mut text = String::new();
    writeln!(text, "# cuvbic audit of npn13G2\n")?;
    writeln!(text, "Kit {} at {}, corner hbt_{}, Nx = {}, {} C, gmin = 1e-15 S.", common.kit, common.pdk_root.as_ref().map(|p| p.display().to_string()).unwrap_or_else(|| "$PDK_ROOT".into()), common.corner, common.nx, common.temp)?;
    writeln!(text, "Every value below comes from the ngspice runs of this audit (run folders under `runs/`).\n")?;

    // 1 run
    writeln!(text, "## 1 What was run\n")?;
    writeln!(text, "The shipped card was read back from ngspice, measured in cut-off (three sweeps, {} bias points, 0.1 GHz to 200 GHz), re-extracted by step 1 and played back on the cutoff set ({} points).\n", step1.be_points.len() + step1.bc_points.len() + step1.cs_points.len(), cutoff.shipped.len())?;
    writeln!(text, "The following parts of the method were not run, and their parameters stay carried:\n")?;
    for line in NOT_RUN {
        writeln!(text, "- {line}")?;
    }
    writeln!(text)?;

    // 2 card read
    writeln!(text, "## 2 Card read\n")?;
    if shipped.findings.is_empty() {
        writeln!(text, "ngspice holds every parameter at the value of the kit text.\n")?;
    } else {
        writeln!(text, "ngspice holds these parameters at values other than the kit text gives.\n")?;
        writeln!(text, "| parameter | kit text name | kit text value | ngspice value |")?;
        writeln!(text, "|-----------|---------------|----------------|---------------|")?;
        for finding in &shipped.findings {
            writeln!(text, "| {} | {} | {:.6e} | {:.6e} |", finding.parameter, finding.text_name, finding.text_value, finding.held_value)?;
        }
        writeln!(text)?;
    }

    // 3 step 1
    writeln!(text, "## 3 Step 1, junction capacitances\n")?;
    writeln!(text, "The oxide terms come from a fit of the cut-off network to all four Y parameters over frequency ({} points, {} iterations, status {}, rms {:.3e}). RBX, RE, RCX, RCI, RBP, RS, Rsub, Csub and WBE are held at the shipped values until steps 5 and 10 exist.\n", step1.oxide.points, step1.oxide.iterations, step1.oxide.status, step1.oxide.rms)?;
    writeln!(text, "The straight-line criterion alone puts CBEO at {:.4} fF, against {:.4} fF from the frequency fit.\n", step1.line_cbeo * 1e15, step1.oxide.cbeo * 1e15)?;
    writeln!(text, "| parameter | shipped | refit | difference (%) | provenance |")?;
    writeln!(text, "|-----------|---------|-------|----------------|------------|")?;
    for name in STEP1_PARAMETERS {
        let (value, provenance) = &refit.values[name];
        let original = shipped.value(name)?;
        let difference = relative_pct(original, *value).map(|d| format!("{d:+.3}")).unwrap_or_else(|| "n/a".into());
        writeln!(text, "| {name} | {original:.6e} | {value:.6e} | {difference} | {provenance} |")?;
    }
    writeln!(text)?;
    for (label, fit) in [("base-emitter", &step1.be), ("base-collector", &step1.bc), ("substrate-collector", &step1.cs)] {
        writeln!(text, "The {label} line used {} points up to {:.3} V, status {}, rms {:.2e}{}.", fit.used.len(), fit.used.iter().map(|p| p.0).fold(f64::MIN, f64::max) + 0.0, fit.status, fit.rms, not_determined_note(fit))?;
    }
    writeln!(text, "\nFigures: `plots/step1_be_loglog.svg`, `plots/step1_bc_loglog.svg`, `plots/step1_cs_loglog.svg`, `plots/step1_line_criterion.svg`.\n")?;

    // 4 playback
    writeln!(text, "## 4 Playback\n")?;
    writeln!(text, "Both cards were simulated in the cutoff_ac deck at 0.1 GHz on the cutoff set, which no step reads.\n")?;
    writeln!(text, "| figure | worst (%) | limit (%) | worst point | result |")?;
    writeln!(text, "|--------|-----------|-----------|-------------|--------|")?;
    for worst in cutoff.all() {
        let verdict = if figures::within(worst.percent, PLAYBACK_LIMIT_PCT) { "within" } else { "MISSED" };
        writeln!(text, "| {} | {:.4} | {PLAYBACK_LIMIT_PCT} | {} | {verdict} |", worst.name, worst.percent, worst.label)?;
    }
    writeln!(text, "\nHistograms over bias: `plots/cin_worst_pct.svg`, `plots/cfb_worst_pct.svg`, `plots/cout_worst_pct.svg`.\n")?;

    // 5 findings
    let findings = collect_findings(shipped, refit, step1);
    writeln!(text, "## 5 Findings\n")?;
    writeln!(text, "A finding is written for each card-read difference, each step 1 parameter that differs from the shipped value by more than {DIFFERENCE_LIMIT_PCT}% and each fit that did not converge. Absolute bounds for parameters near zero and the attribution to a degraded figure are not measured yet.\n")?;
    if findings.is_empty() {
        writeln!(text, "There are no findings.\n")?;
    } else {
        writeln!(text, "| parameter | step | shipped | refit | difference | status |")?;
        writeln!(text, "|-----------|------|---------|-------|------------|--------|")?;
        for finding in &findings {
            writeln!(text, "| {} | {} | {} | {} | {} | {} |", finding[0], finding[1], finding[2], finding[3], finding[4], finding[5])?;
        }
        writeln!(text)?;
    }

    // 6 carried
    writeln!(text, "## 6 Carried parameters\n")?;
    let carried = refit.carried();
    writeln!(text, "These {} of {} parameters keep the shipped value because no step run here determines them: {}.", carried.len(), refit.order.len(), carried.join(", "))?;

    write_atomic(&out.join(REPORT_FILE), &text)?;
    let mut csv = String::from("parameter,step,shipped,refit,difference,status\n");
    for finding in &findings {
        writeln!(csv, "{}", finding.join(","))?;
    }
    write_atomic(&out.join(FINDINGS_FILE), &csv)
}

fn not_determined_note(fit: &JunctionFit) -> String {
    if fit.not_determined.is_empty() {
        String::new()
    } else {
        format!(", not determined: {}", fit.not_determined.join(" "))
    }
}

fn collect_findings(shipped: &ShippedCard, refit: &RefitCard, step1: &JunctionCapResult) -> Vec<[String; 6]> {
    let mut rows = Vec::new();
    for finding in &shipped.findings {
        rows.push([
            finding.parameter.clone(),
            "card read".into(),
            format!("{:.6e}", finding.text_value),
            format!("{:.6e}", finding.held_value),
            "kit text against ngspice".into(),
            "n/a".into(),
        ]);
    }
    for name in STEP1_PARAMETERS {
        let (value, provenance) = &refit.values[name];
        let Ok(original) = shipped.value(name) else { continue };
        let status = step1.status.to_string();
        if let Some(difference) = relative_pct(original, *value) {
            if difference.abs() > DIFFERENCE_LIMIT_PCT || matches!(provenance, Provenance::NotDetermined(_)) {
                rows.push([name.into(), "step 1".into(), format!("{original:.6e}"), format!("{value:.6e}"), format!("{difference:+.2}%"), status]);
            }
        }
    }
    if step1.status != crate::steps::StepStatus::Converged {
        rows.push(["step 1".into(), "step 1".into(), String::new(), String::new(), String::new(), step1.status.to_string()]);
    }
    rows
}

fn write_plots(folder: &Path, step1: &JunctionCapResult, cutoff: &CutoffFigures) -> Result<()> {
    let junction = |name: &str, title: &str, points: &[CvPoint], select: fn(&CvPoint) -> (f64, f64), oxide: f64, fit: &JunctionFit| -> Result<()> {
        let data: Vec<(f64, f64)> = points.iter().map(select).filter(|(v, _)| *v < fit.p).collect();
        let x = |v: f64| 1.0 - v / fit.p;
        let mut series = vec![Series {
            label: "C - C_oxide".into(),
            points: data.iter().map(|(v, c)| (x(*v), (c - oxide) * 1e15)).collect(),
            style: Style::Markers,
        }];
        if oxide > 0.0 {
            series.push(Series { label: "C, oxide term kept".into(), points: data.iter().map(|(v, c)| (x(*v), c * 1e15)).collect(), style: Style::Markers });
        }
        series.push(Series {
            label: format!("CJ {:.4} fF, P {:.3} V, M {:.3}", fit.cj * 1e15, fit.p, fit.m),
            points: data.iter().map(|(v, _)| (x(*v), fit.cj * 1e15 * x(*v).powf(-fit.m))).collect(),
            style: Style::Line,
        });
        let axes = Axes { title: title.into(), x_label: "1 - V/P".into(), y_label: "C (fF)".into(), x_log: true, y_log: true };
        plot::write_svg(&folder.join(format!("step1_{name}_loglog.svg")), &axes, &series)
    };
    junction("be", "Base-emitter: C - CBEO against 1 - V/PE", &step1.be_points, |p| (p.bias.vbe(), p.cin), step1.oxide.cbeo, &step1.be)?;
    junction("bc", "Base-collector: C - CBCO against 1 - V/PC", &step1.bc_points, |p| (p.bias.vbc(), p.cfb), step1.oxide.cbco, &step1.bc)?;
    junction("cs", "Substrate-collector: C against 1 - V/PS", &step1.cs_points, |p| (-p.bias.vcs(), p.cout), 0.0, &step1.cs)?;

    let scan = Series { label: "line rms".into(), points: step1.line_scan.iter().map(|(c, r)| (c * 1e15, *r)).collect(), style: Style::Line };
    let axes = Axes { title: "Straight-line criterion: rms against trial CBEO".into(), x_label: "CBEO (fF)".into(), y_label: "rms of ln C".into(), x_log: false, y_log: true };
    plot::write_svg(&folder.join("step1_line_criterion.svg"), &axes, &[scan])?;

    for worst in cutoff.all() {
        histogram(folder, worst)?;
    }
    Ok(())
}

fn histogram(folder: &Path, worst: &Worst) -> Result<()> {
    plot::write_histogram_svg(&folder.join(format!("{}.svg", worst.name)), &worst.name, "error (%)", &worst.errors, 20)
}
