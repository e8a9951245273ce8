// ----------------------------------------------------------------------------
// card.rs : shipped-card read, provenance and refit card writer
// ----------------------------------------------------------------------------

use crate::deck;
use crate::worker::{Engine, Job, Point};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

pub const DEVICE: &str = "npn13G2";
pub const REFIT_DEVICE: &str = "npn13G2_refit";

// VBIC 1.1.5 names that ngspice takes as aliases of the 1.2 names. The kit card
// is written for 1.1.5, where XRB and XRC scale both the intrinsic and the
// extrinsic resistance.
const ALIASES: &[(&str, &[&str])] = &[("xrb", &["xrbi", "xrbx"]), ("xrc", &["xrci", "xrcx"])];

// Subcircuit elements besides the VBIC instance
const ELEMENTS: &[(&str, &str, &str)] =
    &[("rsub", "r.xdut.rsub", "resistance"), ("csub", "c.xdut.csub", "capacitance"), ("rt", "r.xdut.rt", "resistance")];

// ============================================================================
// Kit text
// ============================================================================

#[derive(Clone, Debug, Default)]
pub struct KitText {
    pub model_name: String,
    pub subckt_params: Vec<(String, String)>,
    pub model_params: Vec<(String, String)>,
    pub elements: Vec<(String, String)>,
}

// Splits the subcircuit into names and right-hand sides. The expressions are
// handed to ngspice unchanged and never evaluated here.
pub fn read_kit_text(path: &Path, subckt: &str) -> Result<KitText> {
    // the kit file is Latin-1 in its comments
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    let text = String::from_utf8_lossy(&bytes);
    let mut found = false;
    let mut section = "";
    let mut kit = KitText::default();
    for raw in text.lines() {
        let line = raw.trim();
        let lower = line.to_ascii_lowercase();
        if !found {
            let mut words = lower.split_whitespace();
            if words.next() == Some(".subckt") && words.next() == Some(&subckt.to_ascii_lowercase()) {
                found = true;
            }
            continue;
        }
        if lower.starts_with(".ends") {
            break;
        }
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            match section {
                "param" => kit.subckt_params.extend(param_tokens(rest)?),
                "model" => {
                    let (name, value) = rest.split_once('=').ok_or_else(|| anyhow!("unparsed model line '{line}'"))?;
                    kit.model_params.push((name.trim().to_ascii_lowercase(), unquote(value)));
                }
                _ => bail!("continuation line outside .param or .model: '{line}'"),
            }
            continue;
        }
        if lower.starts_with(".param") {
            section = "param";
            kit.subckt_params.extend(param_tokens(&line[6..])?);
        } else if lower.starts_with(".model") {
            section = "model";
            kit.model_name =
                lower.split_whitespace().nth(1).ok_or_else(|| anyhow!("unnamed .model line '{line}'"))?.to_string();
        } else if lower.starts_with('r') || lower.starts_with('c') {
            section = "";
            let name = lower.split_whitespace().next().unwrap_or_default().to_string();
            let (_, value) = line.split_once('=').ok_or_else(|| anyhow!("unparsed element line '{line}'"))?;
            kit.elements.push((name, unquote(value)));
        } else {
            section = "";
        }
    }
    if !found {
        bail!("{} holds no subcircuit {subckt}", path.display());
    }
    if kit.model_name.is_empty() || kit.model_params.is_empty() {
        bail!("subcircuit {subckt} in {} holds no model card", path.display());
    }
    Ok(kit)
}

fn param_tokens(text: &str) -> Result<Vec<(String, String)>> {
    text.split_whitespace()
        .map(|token| {
            let (name, value) = token.split_once('=').ok_or_else(|| anyhow!("unparsed parameter '{token}'"))?;
            Ok((name.to_ascii_lowercase(), unquote(value)))
        })
        .collect()
}

fn unquote(value: &str) -> String {
    value.trim().trim_matches('\'').trim_matches('"').trim().to_string()
}

// ============================================================================
// Shipped card as ngspice holds it
// ============================================================================

#[derive(Clone, Debug)]
pub struct CardReadFinding {
    pub parameter: String,
    pub text_name: String,
    pub text_value: f64,
    pub held_value: f64,
}

#[derive(Clone, Debug, Default)]
pub struct ShippedCard {
    pub held: BTreeMap<String, f64>,
    pub elements: BTreeMap<String, f64>,
    pub text_values: BTreeMap<String, f64>,
    pub order: Vec<String>,
    pub findings: Vec<CardReadFinding>,
}

impl ShippedCard {
    pub fn value(&self, name: &str) -> Result<f64> {
        self.held.get(name).copied().ok_or_else(|| anyhow!("shipped card holds no parameter {name}"))
    }
}

pub fn held_names(kit: &KitText) -> Vec<String> {
    let mut names = Vec::new();
    for (name, _) in &kit.model_params {
        if name == "level" {
            continue;
        }
        match ALIASES.iter().find(|(alias, _)| alias == name) {
            Some((_, targets)) => names.extend(targets.iter().map(|t| t.to_string())),
            None => names.push(name.clone()),
        }
    }
    names
}

pub fn read_shipped(engine: &Engine, root: &Path, corner: &str, nx: u32, temp: f64) -> Result<ShippedCard> {
    let kit = read_kit_text(&engine.kit.hbt_library(), DEVICE)?;
    let names = held_names(&kit);
    let instance_model = format!("xdut:{}", kit.model_name);

    // kit text as B-source nodes
    let mut sources = String::new();
    let mut text_nodes = Vec::new();
    for (name, rhs) in kit.model_params.iter().chain(kit.elements.iter()) {
        if name == "level" {
            continue;
        }
        let node = format!("text_{name}");
        writeln!(sources, "btext_{name} {node} 0 V={rhs}")?;
        text_nodes.push((name.clone(), node));
    }
    let subckt_params: Vec<String> = kit
        .subckt_params
        .iter()
        .filter(|(name, _)| name != "nx")
        .map(|(name, value)| format!("{name}={value}"))
        .collect();

    let template = deck::load(root, "card_read")?;
    let text = deck::render(
        &template,
        "card_read",
        &[
            ("models", deck::kit_models(corner, temp)),
            ("nx", nx.to_string()),
            ("subckt_params", subckt_params.join(" ")),
            ("text_sources", sources),
        ],
    )?;

    let mut queries = vec!["set numdgt=15".to_string(), "showmod q.xdut.qnpn13g2".to_string()];
    queries.extend(names.iter().map(|name| format!("print @{instance_model}[{name}]")));
    queries.extend(ELEMENTS.iter().map(|(_, instance, field)| format!("print @{instance}[{field}]")));
    queries.extend(text_nodes.iter().map(|(_, node)| format!("print v({node})")));
    let job = Job {
        name: format!("card_read_{corner}_nx{nx}"),
        deck: text,
        points: vec![Point { label: "op".into(), commands: vec![], analysis: "op".into(), queries }],
        vectors: vec![],
        capture_output: true,
    };
    let result = engine.run_one(&job).context("shipped card read failed")?;
    let output = &result.points[0].output;

    // printed values
    let mut printed = BTreeMap::new();
    for line in output {
        if let Some((name, value)) = line.split_once(" = ") {
            if let Ok(value) = value.trim().parse::<f64>() {
                printed.insert(name.trim().to_ascii_lowercase(), value);
            }
        }
    }
    let mut card = ShippedCard::default();
    for name in &names {
        let key = format!("@{instance_model}[{name}]");
        let value = printed.get(&key).copied().ok_or_else(|| anyhow!("ngspice printed no value for {key}"))?;
        card.held.insert(name.clone(), value);
        card.order.push(name.clone());
    }
    for (name, instance, field) in ELEMENTS {
        let key = format!("@{instance}[{field}]");
        let value = printed.get(&key).copied().ok_or_else(|| anyhow!("ngspice printed no value for {key}"))?;
        card.elements.insert(name.to_string(), value);
    }
    for (name, node) in &text_nodes {
        let key = format!("v({node})");
        let value = printed.get(&key).copied().ok_or_else(|| anyhow!("ngspice printed no value for {key}"))?;
        card.text_values.insert(name.clone(), value);
    }
    card.findings = compare_text(&card);
    Ok(card)
}

fn compare_text(card: &ShippedCard) -> Vec<CardReadFinding> {
    let mut findings = Vec::new();
    for (text_name, text_value) in &card.text_values {
        let targets: Vec<String> = match ALIASES.iter().find(|(alias, _)| alias == text_name) {
            Some((_, targets)) => targets.iter().map(|t| t.to_string()).collect(),
            None => vec![text_name.clone()],
        };
        for target in targets {
            let held = card.held.get(&target).or_else(|| card.elements.get(&target)).copied();
            let Some(held) = held else { continue };
            if !same_value(*text_value, held) {
                findings.push(CardReadFinding {
                    parameter: target.clone(),
                    text_name: text_name.clone(),
                    text_value: *text_value,
                    held_value: held,
                });
            }
        }
    }
    findings
}

pub fn same_value(a: f64, b: f64) -> bool {
    let scale = a.abs().max(b.abs());
    scale == 0.0 || (a - b).abs() <= 1e-9 * scale
}

// ============================================================================
// Refit card
// ============================================================================

#[derive(Clone, Debug, PartialEq)]
pub enum Provenance {
    Step(u32),
    StepSplit(u32),
    NotDetermined(u32),
    Carried,
}

impl std::fmt::Display for Provenance {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            Provenance::Step(step) => write!(formatter, "step {step}"),
            Provenance::StepSplit(step) => write!(formatter, "step {step}, split by the shipped CJC:CJEP ratio"),
            Provenance::NotDetermined(step) => write!(formatter, "not determined in step {step}, shipped value"),
            Provenance::Carried => write!(formatter, "carried"),
        }
    }
}

#[derive(Clone, Debug)]
pub struct RefitCard {
    pub values: BTreeMap<String, (f64, Provenance)>,
    pub order: Vec<String>,
    pub elements: BTreeMap<String, (f64, Provenance)>,
}

impl RefitCard {
    pub fn from_shipped(shipped: &ShippedCard) -> RefitCard {
        let values = shipped.held.iter().map(|(name, value)| (name.clone(), (*value, Provenance::Carried))).collect();
        let elements =
            shipped.elements.iter().map(|(name, value)| (name.clone(), (*value, Provenance::Carried))).collect();
        RefitCard { values, order: shipped.order.clone(), elements }
    }

    pub fn set(&mut self, name: &str, value: f64, provenance: Provenance) -> Result<()> {
        if !value.is_finite() {
            bail!("refit value of {name} is not finite");
        }
        let slot = self.values.get_mut(name).ok_or_else(|| anyhow!("the card has no parameter {name}"))?;
        *slot = (value, provenance);
        Ok(())
    }

    pub fn value(&self, name: &str) -> Result<f64> {
        self.values.get(name).map(|(value, _)| *value).ok_or_else(|| anyhow!("the card has no parameter {name}"))
    }

    pub fn carried(&self) -> Vec<String> {
        self.order.iter().filter(|name| self.values[*name].1 == Provenance::Carried).cloned().collect()
    }

    // The refit card names only parameters the kit text names (aliases written
    // under their 1.2 names). SELFT is never written: ngspice shows it as 0 for
    // the kit card, yet writing selft=0 turns self-heating off.
    pub fn render(&self, header: &str) -> Result<String> {
        let mut text = String::new();
        writeln!(text, "* {REFIT_DEVICE} : refitted npn13G2 card written by cuvbic")?;
        for line in header.lines() {
            writeln!(text, "* {line}")?;
        }
        writeln!(text)?;
        writeln!(text, ".subckt {REFIT_DEVICE} c b e bn")?;
        writeln!(text, "Qnpn13G2 c b e s1 t {REFIT_DEVICE}_vbic")?;
        writeln!(text)?;
        writeln!(text, ".model {REFIT_DEVICE}_vbic npn")?;
        writeln!(text, "+ level    = 9")?;
        for name in &self.order {
            let (value, provenance) = &self.values[name];
            writeln!(text, "+ {name:<8} = {value:<24.16e} $ {provenance}")?;
        }
        writeln!(text)?;
        let element = |name: &str| -> Result<&(f64, Provenance)> {
            self.elements.get(name).ok_or_else(|| anyhow!("the card has no element {name}"))
        };
        let (rsub, rsub_from) = element("rsub")?;
        let (csub, csub_from) = element("csub")?;
        let (rt, rt_from) = element("rt")?;
        writeln!(text, "* Rsub {rsub_from}, Csub {csub_from}, Rt {rt_from}")?;
        writeln!(text, "Rsub s1 bn R = {rsub:.16e}")?;
        writeln!(text, "Csub s1 bn C = {csub:.16e}")?;
        writeln!(text, "Rt t 0 R = {rt:.16e}")?;
        writeln!(text, ".ends {REFIT_DEVICE}")?;
        Ok(text)
    }

    pub fn write(&self, path: &Path, header: &str) -> Result<()> {
        crate::files::write_atomic(path, &self.render(header)?)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kit_text_splits_names_and_expressions() {
        let dir = std::env::temp_dir().join(format!("cuvbic_kit_text_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("hbt.lib");
        std::fs::write(
            &path,
            "* kit\n.subckt npn13G2 c b e bn\n.param Nx=1 dtemp=0\n+selft=1\nQ1 c b e s1 t m1\n.model m1 npn\n+ level = 9\n+ cje = '8.4E-15*(Nx*0.25)'\n+ xrb = 0.9\nRsub s1 bn R = '300+100*Nx'\n.ends npn13G2\n",
        )
        .unwrap();
        let kit = read_kit_text(&path, "npn13G2").unwrap();
        assert_eq!(kit.model_name, "m1");
        assert_eq!(kit.model_params[1], ("cje".to_string(), "8.4E-15*(Nx*0.25)".to_string()));
        assert_eq!(kit.subckt_params.len(), 3);
        assert_eq!(kit.elements, vec![("rsub".to_string(), "300+100*Nx".to_string())]);
        assert_eq!(held_names(&kit), vec!["cje", "xrbi", "xrbx"]);
        assert!(read_kit_text(&path, "npn13G2_5t").is_err());
        std::fs::write(&path, "* kit\n.subckt npn13G2 c b e bn\n.model m1 npn\n+ cje 8.4E-15\n.ends\n").unwrap();
        assert!(read_kit_text(&path, "npn13G2").is_err());
    }

    #[test]
    fn alias_difference_is_a_finding() {
        let mut card = ShippedCard::default();
        card.text_values.insert("xrb".into(), 0.9);
        card.text_values.insert("cth".into(), 4.287e-13);
        card.held.insert("xrbx".into(), 0.9);
        card.held.insert("xrbi".into(), 0.0);
        card.held.insert("cth".into(), 1e-12);
        let findings = compare_text(&card);
        let names: Vec<&str> = findings.iter().map(|f| f.parameter.as_str()).collect();
        assert_eq!(names, vec!["cth", "xrbi"]);
    }
}
