// ----------------------------------------------------------------------------
// files.rs : whole-file writes
// ----------------------------------------------------------------------------

use anyhow::{Context, Result};
use std::path::Path;

// Written beside the target and renamed, so a failed run never leaves a
// half-written file under the final name.
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    let partial = path.with_extension("part");
    std::fs::write(&partial, text).with_context(|| format!("cannot write {}", partial.display()))?;
    std::fs::rename(&partial, path).with_context(|| format!("cannot rename to {}", path.display()))?;
    Ok(())
}
