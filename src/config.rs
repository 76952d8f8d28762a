use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;
use std::path::{Path, PathBuf};

/// The cell set of the project.
pub const CELL_SET: [&str; 6] = [
    "sky130_fd_sc_hd__ebufn_1",
    "sky130_fd_sc_hd__ebufn_8",
    "sky130_fd_sc_hd__einvp_2",
    "sky130_fd_sc_hd__einvn_1",
    "sky130_fd_sc_hd__nor3_1",
    "sky130_fd_sc_hd__mux2i_1",
];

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
    /// present on an aged corner, whose base corner is the name up to `_nbti`
    #[serde(default)]
    pub ageing: Option<Ageing>,
}

/// Stress of an aged corner: years, signal probability or `dc`, and the stress condition.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Ageing {
    pub years: f64,
    /// every input, and the bus of a disabled output, at 1 with this probability
    #[serde(default)]
    pub signal_probability: Option<f64>,
    /// every PMOS under stress all of the time
    #[serde(default)]
    pub dc: bool,
    #[serde(default = "default_stress_temp")]
    pub stress_temp: f64,
    #[serde(default = "default_stress_vdd")]
    pub stress_vdd: f64,
}

// ageing happens at the operating temperature over the product's life
fn default_stress_temp() -> f64 {
    100.0
}

fn default_stress_vdd() -> f64 {
    1.8
}

impl Ageing {
    /// The name's suffix: nbti10y_sp50, or nbti10y_dc.
    pub fn suffix(&self) -> String {
        let stress = match self.signal_probability {
            Some(probability) => format!("sp{}", format_share(probability * 100.0)),
            None => "dc".to_string(),
        };
        format!("nbti{}y_{stress}", format_share(self.years))
    }

    fn check(&self, corner: &str) -> Result<()> {
        if !(self.years.is_finite() && self.years > 0.0) {
            bail!("corner {corner}: ageing of {} years must be a positive number", self.years);
        }
        match (self.signal_probability, self.dc) {
            (Some(_), true) => bail!("corner {corner}: ageing gives both a signal probability and dc"),
            (None, false) => bail!("corner {corner}: ageing gives neither a signal probability nor dc"),
            (Some(probability), false) if !(0.0..=1.0).contains(&probability) => {
                bail!("corner {corner}: signal probability {probability} is outside 0 to 1")
            }
            _ => {}
        }
        if !(self.stress_vdd > 0.0 && self.stress_temp.is_finite()) {
            bail!("corner {corner}: stress at {} C and {} V is not a stress condition", self.stress_temp, self.stress_vdd);
        }
        Ok(())
    }
}

fn format_share(value: f64) -> String {
    let rounded = value.round();
    if (value - rounded).abs() < 1e-9 { format!("{rounded}") } else { format!("{value}").replace('.', "p") }
}

impl Config {
    pub fn load(path: &Path) -> Result<Config> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read configuration {}", path.display()))?;
        let config: Config = toml::from_str(&text).with_context(|| format!("garbled configuration {}", path.display()))?;
        for (k, corner) in config.corners.iter().enumerate() {
            corner.check()?;
            if config.corners[..k].iter().any(|earlier| earlier.name == corner.name) {
                bail!("{}: corner {} is configured twice", path.display(), corner.name);
            }
        }
        if config.cells.is_empty() {
            bail!("{}: no cells are configured", path.display());
        }
        Ok(config)
    }

    /// The requested cells, each of which must be configured, or every configured cell, at a
    /// configured corner.
    pub fn chosen_cells(&self, corner: &str, requested: &[String]) -> Result<Vec<String>> {
        self.corner(corner)?;
        if requested.is_empty() {
            return Ok(self.cells.clone());
        }
        if let Some(cell) = requested.iter().find(|cell| !self.cells.contains(cell)) {
            bail!("{cell} is not a configured cell at {corner}");
        }
        Ok(requested.to_vec())
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|c| c.name == name)
            .with_context(|| format!("corner {name} is not in the configuration"))
    }
}

impl Corner {
    pub fn is_aged(&self) -> bool {
        self.ageing.is_some()
    }

    pub fn check(&self) -> Result<()> {
        if !PROCESSES.contains(&self.process.as_str()) {
            bail!("corner {}: process {} is not a sky130 process corner", self.name, self.process);
        }
        if !(self.vdd > 0.5 && self.vdd < 2.5) {
            bail!("corner {}: vdd {} V is outside the core supply range", self.name, self.vdd);
        }
        self.check_name()?;
        let named_aged = self.name.contains("_nbti");
        match &self.ageing {
            Some(ageing) => {
                ageing.check(&self.name)?;
                let expected = format!("{}_{}", self.kit_corner(), ageing.suffix());
                if self.name != expected {
                    bail!("corner {}: its ageing gives the name {expected}", self.name);
                }
            }
            None if named_aged => bail!("corner {} is named as aged and has no ageing", self.name),
            None => {}
        }
        Ok(())
    }

    /// The base part of the name must spell the configured process, temperature and supply.
    fn check_name(&self) -> Result<()> {
        let named = NamedCorner::parse(self.kit_corner()).with_context(|| format!("corner {}", self.name))?;
        let mut from_name = Vec::new();
        let mut configured = Vec::new();
        if named.process != self.process {
            from_name.push(format!("process {}", named.process));
            configured.push(format!("process {}", self.process));
        }
        if (named.temp - self.temp).abs() > 1e-9 {
            from_name.push(format!("{} C", named.temp));
            configured.push(format!("{} C", self.temp));
        }
        if (named.vdd - self.vdd).abs() > 1e-9 {
            from_name.push(format!("{} V", named.vdd));
            configured.push(format!("{} V", self.vdd));
        }
        if !from_name.is_empty() {
            bail!(
                "corner {}: its name gives {}, and it is configured with {}",
                self.name,
                from_name.join(", "),
                configured.join(", ")
            );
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

pub const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

/// Process, temperature and supply spelt by a kit corner name (tt_025C_1v80, ff_n40C_1v95).
#[derive(Debug, Clone, PartialEq)]
pub struct NamedCorner {
    pub process: String,
    pub temp: f64,
    pub vdd: f64,
}

impl NamedCorner {
    pub fn parse(name: &str) -> Result<NamedCorner> {
        let garbled = || anyhow!("{name} is not a kit corner name such as tt_025C_1v80 or ff_n40C_1v95");
        let [process, temp, vdd] = name.split('_').collect::<Vec<_>>()[..] else {
            return Err(garbled());
        };
        if !PROCESSES.contains(&process) {
            bail!("{name} names process {process}, which is not a sky130 process corner");
        }

        // n marks a temperature below zero
        let temp = temp.strip_suffix('C').ok_or_else(garbled)?;
        let (sign, degrees) = match temp.strip_prefix('n') {
            Some(rest) => (-1.0, rest),
            None => (1.0, temp),
        };
        let (volts, hundredths) = vdd.split_once('v').ok_or_else(garbled)?;
        if [degrees, volts, hundredths].iter().any(|digits| digits.is_empty() || !digits.bytes().all(|b| b.is_ascii_digit())) {
            return Err(garbled());
        }
        Ok(NamedCorner {
            process: process.to_string(),
            temp: sign * degrees.parse::<f64>()?,
            vdd: format!("{volts}.{hundredths}").parse()?,
        })
    }
}

pub fn pdk_root() -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
    Ok(PathBuf::from(root))
}

/// A path for a report: under the kit it is written from $PDK_ROOT, so reports name no folder of one machine.
pub fn shown_path(path: &Path) -> String {
    match pdk_root().ok().and_then(|root| path.strip_prefix(root).ok().map(Path::to_path_buf)) {
        Some(inside) => format!("$PDK_ROOT/{}", inside.display()),
        None => path.display().to_string(),
    }
}

pub fn model_library() -> Result<PathBuf> {
    Ok(pdk_root()?.join("sky130A/libs.tech/combined/sky130.lib.spice"))
}

pub fn kit_spice() -> Result<PathBuf> {
    Ok(pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
}

pub fn kit_lef() -> Result<PathBuf> {
    Ok(pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corner_configured_twice_is_refused() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/run");
        let error = format!("{:#}", Config::load(&dir.join("twice.toml")).unwrap_err());
        assert!(error.contains("corner tt_025C_1v80_nbti10y_sp50 is configured twice"), "{error}");
        assert!(Config::load(&dir.join("nor3_1_aged.toml")).is_ok());
    }

    #[test]
    fn kit_paths_are_shown_from_pdk_root() {
        let root = pdk_root().unwrap();
        assert_eq!(shown_path(&root.join("sky130A/x.spice")), "$PDK_ROOT/sky130A/x.spice");
        assert_eq!(shown_path(Path::new("tests/cases/aged/a.sp")), "tests/cases/aged/a.sp");
    }

    fn corner(name: &str, process: &str, vdd: f64, temp: f64) -> Corner {
        Corner { name: name.into(), process: process.into(), vdd, temp, ageing: None }
    }

    #[test]
    fn kit_names_spell_their_conditions() {
        let tt = NamedCorner::parse("tt_025C_1v80").unwrap();
        assert_eq!(tt, NamedCorner { process: "tt".into(), temp: 25.0, vdd: 1.8 });
        let ff = NamedCorner::parse("ff_n40C_1v95").unwrap();
        assert_eq!(ff, NamedCorner { process: "ff".into(), temp: -40.0, vdd: 1.95 });
        assert_eq!(NamedCorner::parse("ss_100C_1v60").unwrap().temp, 100.0);
    }

    #[test]
    fn garbled_names_are_refused() {
        for name in [
            "tt_025_1v80",
            "tt_025C_180",
            "nokit_025C_1v80",
            "tt_0x5C_1v80",
            "tt_nC_1v80",
            "tt_025C_1v8x",
            "tt_025C_v80",
            "tt_025C_1v",
            "tt_-40C_1v80",
            "tt_025C",
            "tt_025C_1v80_x",
            "",
        ] {
            assert!(NamedCorner::parse(name).is_err(), "{name}");
        }
    }

    #[test]
    fn name_and_conditions_must_agree() {
        assert!(corner("tt_025C_1v80", "tt", 1.8, 25.0).check().is_ok());
        assert!(corner("ff_n40C_1v95", "ff", 1.95, -40.0).check().is_ok());

        let error = format!("{:#}", corner("tt_025C_1v80", "ss", 1.6, 100.0).check().unwrap_err());
        assert!(error.contains("process tt, 25 C, 1.8 V"), "{error}");
        assert!(error.contains("process ss, 100 C, 1.6 V"), "{error}");
        for (process, vdd, temp) in [("ss", 1.8, 25.0), ("tt", 1.6, 25.0), ("tt", 1.8, 100.0), ("tt", 1.8, -25.0)] {
            assert!(corner("tt_025C_1v80", process, vdd, temp).check().is_err(), "{process} {vdd} {temp}");
        }
        assert!(corner("ff_040C_1v95", "ff", 1.95, -40.0).check().is_err());
    }

    #[test]
    fn an_aged_corner_is_judged_by_its_base() {
        let ageing = Ageing { years: 10.0, signal_probability: Some(0.5), dc: false, stress_temp: 100.0, stress_vdd: 1.8 };
        let mut aged = corner("ss_100C_1v60_nbti10y_sp50", "ss", 1.6, 100.0);
        aged.ageing = Some(ageing);
        assert!(aged.check().is_ok());
        aged.vdd = 1.8;
        let error = format!("{:#}", aged.check().unwrap_err());
        assert!(error.contains("1.6 V") && error.contains("1.8 V"), "{error}");
    }
}
