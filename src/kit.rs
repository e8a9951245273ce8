// ----------------------------------------------------------------------------
// kit.rs : process kit location and checks
// ----------------------------------------------------------------------------

use anyhow::{bail, Result};
use std::path::{Path, PathBuf};

pub const KIT_NAME: &str = "ihp-sg13g2";

#[derive(Clone, Debug)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
}

impl Kit {
    pub fn open(name: &str, root: Option<&Path>) -> Result<Kit> {
        if name != KIT_NAME {
            bail!("kit '{name}' is not supported; cuvbic audits the npn13G2 card of {KIT_NAME}");
        }
        let root = match root {
            Some(path) => path.to_path_buf(),
            None => match std::env::var("PDK_ROOT") {
                Ok(value) if !value.is_empty() => PathBuf::from(value),
                _ => bail!("PDK_ROOT is not set and no --pdk-root was given"),
            },
        };
        let kit = Kit { name: name.to_string(), root };
        for path in [kit.spiceinit(), kit.model_dir().join("cornerHBT.lib"), kit.hbt_library()] {
            if !path.is_file() {
                bail!("kit {} is incomplete: {} is missing", kit.name, path.display());
            }
        }
        Ok(kit)
    }

    pub fn ngspice_dir(&self) -> PathBuf {
        self.root.join(&self.name).join("libs.tech").join("ngspice")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.ngspice_dir().join(".spiceinit")
    }

    pub fn model_dir(&self) -> PathBuf {
        self.ngspice_dir().join("models")
    }

    pub fn hbt_library(&self) -> PathBuf {
        self.model_dir().join("sg13g2_hbt_mod.lib")
    }
}
