pub mod aged;
pub mod aged_reference;
pub mod capacitance;
pub mod disable;
pub mod fixed_points;
pub mod map;
pub mod path;
pub mod pending;
pub mod reports;
pub mod roundtrip;
mod scan;
pub mod threestate;

use std::path::{Path, PathBuf};

use anyhow::Result;

use crate::config::{Config, Corner};

/// Where the typed aged subcircuits live, one folder per aged corner.
pub const TYPED_AGED: &str = "tests/cases/aged";

/// Configuration and build folder, shared by the checks that read results or corners.
#[derive(clap::Args, Clone, Debug)]
pub struct Setup {
    /// configuration file naming the corners and their cells
    #[arg(long, default_value = "config/sky130hd.toml")]
    pub config: PathBuf,
    /// build folder holding the results, the run folders and the aged subcircuits
    #[arg(long, default_value = "build")]
    pub build: PathBuf,
}

impl Setup {
    pub fn load(&self) -> Result<Config> {
        Config::load(&self.config)
    }
}

/// The subcircuit a check simulates for a cell at an aged corner: the one in `netlists` when
/// given, else the typed one where present, else the netlist writer's.
pub fn aged_subcircuit(corner: &Corner, cell: &str, netlists: Option<&Path>, build: &Path) -> PathBuf {
    let file = format!("{cell}.sp");
    if let Some(dir) = netlists {
        return dir.join(file);
    }
    let typed = Path::new(TYPED_AGED).join(&corner.name).join(&file);
    if typed.is_file() {
        return typed;
    }
    crate::characterise::aged_netlist_dir(build, &corner.name).join(file)
}
