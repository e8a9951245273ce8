// ----------------------------------------------------------------------------
// deck.rs : SPICE deck templates and their placeholders
// ----------------------------------------------------------------------------

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

pub fn template_path(root: &Path, name: &str) -> PathBuf {
    root.join("decks").join(format!("{name}.sp"))
}

pub fn load(root: &Path, name: &str) -> Result<String> {
    let path = template_path(root, name);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read deck template {}", path.display()))?;
    if !text.starts_with('*') {
        bail!("deck template {} has no title line", path.display());
    }
    Ok(text)
}

// Every placeholder must be filled, and every value given must be used, so a
// renamed placeholder cannot leave a deck half-rendered.
pub fn render(template: &str, name: &str, values: &[(&str, String)]) -> Result<String> {
    let mut text = template.to_string();
    for (key, value) in values {
        let marker = format!("{{{{{key}}}}}");
        if !text.contains(&marker) {
            bail!("deck {name} has no placeholder {marker}");
        }
        text = text.replace(&marker, value);
    }
    if let Some(start) = text.find("{{") {
        let end = text[start..].find("}}").map(|offset| start + offset + 2).unwrap_or(text.len());
        bail!("deck {name} leaves placeholder {} unfilled", &text[start..end]);
    }
    Ok(text)
}

// Models and corner of the run when signoff does not supply a header.
pub fn kit_models(corner: &str, temp: f64) -> String {
    format!(".lib cornerHBT.lib hbt_{corner}\n.temp {temp}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn render_fills_every_placeholder() {
        let text = render("* t\n{{a}} {{b}}\n", "t", &[("a", "1".into()), ("b", "2".into())]).unwrap();
        assert_eq!(text, "* t\n1 2\n");
    }

    #[test]
    fn render_rejects_unfilled_placeholder() {
        let error = render("* t\n{{a}} {{b}}\n", "t", &[("a", "1".into())]).unwrap_err();
        assert!(error.to_string().contains("{{b}}"));
    }

    #[test]
    fn render_rejects_unused_value() {
        assert!(render("* t\n{{a}}\n", "t", &[("a", "1".into()), ("c", "3".into())]).is_err());
    }
}
