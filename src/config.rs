use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub cells: Vec<String>,
    #[serde(default)]
    pub sample: Vec<SampleEntry>,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SampleEntry {
    pub corner: String,
    pub cells: Vec<String>,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Config {
    pub fn load(path: &Path) -> Result<Config> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read configuration {}", path.display()))?;
        let config: Config = toml::from_str(&text).with_context(|| format!("garbled configuration {}", path.display()))?;
        for corner in &config.corners {
            corner.check()?;
        }
        if config.cells.is_empty() {
            bail!("{}: no cells are configured", path.display());
        }
        Ok(config)
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|c| c.name == name)
            .with_context(|| format!("corner {name} is not in the configuration"))
    }
}

impl Corner {
    fn check(&self) -> Result<()> {
        if !["tt", "ss", "ff", "sf", "fs"].contains(&self.process.as_str()) {
            bail!("corner {}: process {} is not a sky130 process corner", self.name, self.process);
        }
        if !(self.vdd > 0.5 && self.vdd < 2.5) {
            bail!("corner {}: vdd {} V is outside the core supply range", self.name, self.vdd);
        }
        Ok(())
    }

    /// The base corner of the kit whose Liberty gives the conventions and grids.
    pub fn kit_corner(&self) -> &str {
        self.name.split("_nbti").next().unwrap_or(&self.name)
    }

    pub fn kit_liberty(&self) -> Result<PathBuf> {
        Ok(pdk_root()?.join(format!(
            "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib",
            self.kit_corner()
        )))
    }
}

pub fn pdk_root() -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
    Ok(PathBuf::from(root))
}

pub fn model_library() -> Result<PathBuf> {
    Ok(pdk_root()?.join("sky130A/libs.tech/combined/sky130.lib.spice"))
}

pub fn kit_spice() -> Result<PathBuf> {
    Ok(pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
}
