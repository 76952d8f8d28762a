use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};

use crate::cell::{CellModel, Level, MosKind, read_subckt};
use crate::config::Corner;

pub const YEAR_S: f64 = 3.156e7;
pub const REFERENCE_TIME_S: f64 = 3.156e8;
pub const TIME_EXPONENT: f64 = 1.0 / 6.0;
pub const DEFAULT_SIGNAL_PROBABILITY: f64 = 0.5;

/// Largest difference in temperature (C) or supply (V) at which a stress condition still
/// matches a table row. It absorbs rounding in a condition computed from a corner.
pub const CONDITION_TOLERANCE: f64 = 1e-6;

/// Largest dVt_ref of a table row or an override. It is four times the 50 mV that the default
/// table gives at 100 C and 1.80 V, and far beyond the tens of millivolts of the
/// reaction-diffusion model in ten years, so a larger figure is taken for V or kV typed as mV.
pub const MAX_DVT_REF_MV: f64 = 200.0;

// stress probability

/// Stress probability of every PMOS of the cell, in device order.
pub fn stress_probabilities(
    model: &CellModel,
    signal: &BTreeMap<String, f64>,
    output_probability: f64,
) -> Result<Vec<(String, f64)>> {
    let cell = &model.subckt.name;
    for (pin, &probability) in signal {
        if pin == &model.output {
            bail!("{cell}: {pin} is the output, whose probability is given as the bus probability");
        }
        if !model.inputs.contains(pin) {
            bail!("{cell}: signal probability for {pin}, which is not an input");
        }
        check_probability(probability).with_context(|| format!("{cell}: signal of {pin}"))?;
    }
    check_probability(output_probability)
        .with_context(|| format!("{cell}: bus probability of {}", model.output))?;

    let pmos: Vec<_> = model
        .subckt
        .devices
        .iter()
        .filter(|device| device.kind == MosKind::Pmos)
        .collect();
    let mut alphas = vec![0.0; pmos.len()];

    for vector in model.vectors() {
        let weight: f64 = vector
            .0
            .iter()
            .map(|(pin, value)| {
                let one = signal
                    .get(pin)
                    .copied()
                    .unwrap_or(DEFAULT_SIGNAL_PROBABILITY);
                if *value { one } else { 1.0 - one }
            })
            .product();
        let levels = model.evaluate(&vector.0)?;

        // a disabled output follows the bus
        let cases = if levels[&model.output] == Level::Z {
            vec![
                (bus_levels(model, &levels, Level::One), output_probability),
                (
                    bus_levels(model, &levels, Level::Zero),
                    1.0 - output_probability,
                ),
            ]
        } else {
            vec![(levels, 1.0)]
        };

        for (levels, share) in &cases {
            for (alpha, device) in alphas.iter_mut().zip(&pmos) {
                let gate_low = levels[&device.gate] == Level::Zero;
                let channel_high =
                    levels[&device.drain] == Level::One || levels[&device.source] == Level::One;
                if gate_low && channel_high {
                    *alpha += weight * share;
                }
            }
        }
    }

    Ok(pmos
        .iter()
        .map(|device| device.name.clone())
        .zip(alphas)
        .collect())
}

/// The worst-case `dc` setting: every PMOS under stress all of the time.
pub fn dc_stress_probabilities(model: &CellModel) -> Vec<(String, f64)> {
    model
        .subckt
        .devices
        .iter()
        .filter(|device| device.kind == MosKind::Pmos)
        .map(|device| (device.name.clone(), 1.0))
        .collect()
}

fn check_probability(probability: f64) -> Result<()> {
    if !(0.0..=1.0).contains(&probability) {
        bail!("probability {probability} is outside 0 to 1");
    }
    Ok(())
}

/// Levels with the floating output held at `bus`. The bus level also reaches every
/// floating inner net joined to the output through conducting devices. The switch model
/// refuses a floating gate, so none of these nets is a gate and no device changes state.
fn bus_levels(
    model: &CellModel,
    levels: &BTreeMap<String, Level>,
    bus: Level,
) -> BTreeMap<String, Level> {
    let mut driven = levels.clone();
    driven.insert(model.output.clone(), bus);
    let mut pending = vec![model.output.clone()];

    while let Some(net) = pending.pop() {
        for device in &model.subckt.devices {
            let conducts = matches!(
                (device.kind, levels[&device.gate]),
                (MosKind::Nmos, Level::One) | (MosKind::Pmos, Level::Zero)
            );
            if !conducts {
                continue;
            }
            let other = if device.drain == net {
                &device.source
            } else if device.source == net {
                &device.drain
            } else {
                continue;
            };
            if driven[other] != Level::Z {
                continue;
            }
            driven.insert(other.clone(), bus);
            pending.push(other.clone());
        }
    }
    driven
}

// threshold shift

/// Shift after `years` of stress for a share `alpha` of the time.
pub fn threshold_shift_mv(dvt_ref_mv: f64, alpha: f64, years: f64) -> f64 {
    dvt_ref_mv * (alpha * years * YEAR_S / REFERENCE_TIME_S).powf(TIME_EXPONENT)
}

/// Prefactor K of dVt = K t^(1/6), in V s^-1/6.
pub fn k_volts(dvt_ref_mv: f64) -> f64 {
    dvt_ref_mv * 1e-3 / REFERENCE_TIME_S.powf(TIME_EXPONENT)
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct AgeingRow {
    pub temp_c: f64,
    pub vdd: f64,
    pub dvt_ref_mv: f64,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct AgeingTable {
    pub assumptions: String,
    #[serde(rename = "row")]
    pub rows: Vec<AgeingRow>,
}

impl AgeingTable {
    pub fn load(path: &Path) -> Result<AgeingTable> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read {}", path.display()))?;
        AgeingTable::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<AgeingTable> {
        let table: AgeingTable = toml::from_str(text).context("garbled ageing table")?;
        if table.assumptions.trim().is_empty() {
            bail!("the ageing table states no assumptions");
        }
        if table.rows.is_empty() {
            bail!("the ageing table has no rows");
        }
        for (index, row) in table.rows.iter().enumerate() {
            check_row(row)?;
            if let Some(other) = table.rows[..index]
                .iter()
                .find(|other| same_condition(other, row.temp_c, row.vdd))
            {
                bail!(
                    "stress condition {} is given twice ({} and {} mV)",
                    condition(row.temp_c, row.vdd),
                    other.dvt_ref_mv,
                    row.dvt_ref_mv
                );
            }
        }
        Ok(table)
    }

    pub fn dvt_ref_mv(&self, temp_c: f64, vdd: f64) -> Result<f64> {
        self.rows
            .iter()
            .find(|row| same_condition(row, temp_c, vdd))
            .map(|row| row.dvt_ref_mv)
            .ok_or_else(|| {
                anyhow!(
                    "stress condition {} has no row in the ageing table",
                    condition(temp_c, vdd)
                )
            })
    }

    /// Table with one row replaced, from `TEMP,VDD=MILLIVOLTS` (100,1.80=80). The row must
    /// exist already, so that a mistyped condition fails instead of adding an unused row.
    pub fn with_override(&self, spec: &str) -> Result<AgeingTable> {
        let row = parse_override(spec)?;
        let mut table = self.clone();
        let slot = table
            .rows
            .iter_mut()
            .find(|existing| same_condition(existing, row.temp_c, row.vdd))
            .ok_or_else(|| {
                anyhow!(
                    "override `{spec}`: stress condition {} has no row in the ageing table",
                    condition(row.temp_c, row.vdd)
                )
            })?;
        slot.dvt_ref_mv = row.dvt_ref_mv;
        Ok(table)
    }
}

fn check_row(row: &AgeingRow) -> Result<()> {
    let name = condition(row.temp_c, row.vdd);
    if !row.temp_c.is_finite() || row.temp_c <= -273.15 {
        bail!("stress condition {name}: temperature is not a real temperature");
    }
    if !row.vdd.is_finite() || row.vdd <= 0.0 {
        bail!("stress condition {name}: VDD must be a positive number");
    }
    if !(row.dvt_ref_mv > 0.0 && row.dvt_ref_mv <= MAX_DVT_REF_MV) {
        bail!(
            "stress condition {name}: dVt_ref of {} mV must be above 0 and at most {MAX_DVT_REF_MV} mV",
            row.dvt_ref_mv
        );
    }
    Ok(())
}

fn parse_override(spec: &str) -> Result<AgeingRow> {
    let garbled = || anyhow!("override `{spec}` is not TEMP,VDD=MILLIVOLTS (100,1.80=80)");
    let (condition_text, millivolts) = spec.split_once('=').ok_or_else(garbled)?;
    let (temp, vdd) = condition_text.split_once(',').ok_or_else(garbled)?;
    let number = |text: &str| -> Result<f64> {
        text.trim()
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .ok_or_else(garbled)
    };
    let row = AgeingRow {
        temp_c: number(temp)?,
        vdd: number(vdd)?,
        dvt_ref_mv: number(millivolts)?,
    };
    check_row(&row).with_context(|| format!("override `{spec}`"))?;
    Ok(row)
}

fn same_condition(row: &AgeingRow, temp_c: f64, vdd: f64) -> bool {
    (row.temp_c - temp_c).abs() <= CONDITION_TOLERANCE
        && (row.vdd - vdd).abs() <= CONDITION_TOLERANCE
}

fn condition(temp_c: f64, vdd: f64) -> String {
    format!("{temp_c} C, {vdd} V")
}

// aged cell

/// The ageing table of a run, with its `--k` override applied.
#[derive(Debug, Clone)]
pub struct AgeingInput {
    pub table: AgeingTable,
    pub k_override: Option<String>,
    pub path: PathBuf,
}

impl AgeingInput {
    pub fn load(path: &Path, k_override: Option<&str>) -> Result<AgeingInput> {
        let table = AgeingTable::load(path)?;
        let table = match k_override {
            Some(spec) => table.with_override(spec)?,
            None => table,
        };
        Ok(AgeingInput {
            table,
            k_override: k_override.map(str::to_string),
            path: path.to_path_buf(),
        })
    }

    /// dVt_ref of an aged corner's stress condition, naming the table when it has no row.
    pub fn corner_dvt_ref_mv(&self, corner: &Corner) -> Result<f64> {
        let ageing = corner
            .ageing
            .as_ref()
            .ok_or_else(|| anyhow!("corner {} is not aged", corner.name))?;
        self.table
            .dvt_ref_mv(ageing.stress_temp, ageing.stress_vdd)
            .with_context(|| format!("aged corner {} in {}", corner.name, self.path.display()))
    }

    /// Refuses a `--k` override whose row none of the command's corners is stressed at, so that
    /// a mistyped condition is not taken and then written nowhere.
    pub fn check_override_used(&self, corners: &[&Corner]) -> Result<()> {
        let Some(spec) = &self.k_override else { return Ok(()) };
        let row = parse_override(spec)?;
        let used = corners
            .iter()
            .filter_map(|corner| corner.ageing.as_ref())
            .any(|ageing| same_condition(&row, ageing.stress_temp, ageing.stress_vdd));
        if !used {
            let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
            bail!(
                "override `{spec}` replaces the row of {}, at which none of the corners of this command ({}) is stressed",
                condition(row.temp_c, row.vdd),
                names.join(", ")
            );
        }
        Ok(())
    }
}

/// Writes the aged subcircuit of a cell to DIR/CELL.sp.
pub fn write_aged_netlist(
    model: &CellModel,
    kit_text: &str,
    corner: &Corner,
    input: &AgeingInput,
    dir: &Path,
) -> Result<(AgeingRecord, std::path::PathBuf)> {
    write_aged_netlist_as(model, kit_text, corner, input, dir, &model.subckt.name)
}

/// Writes the aged subcircuit of a cell under the subcircuit name `name` to DIR/NAME.sp, so
/// that one deck can hold the kit's cell and its aged copies (sky130_fd_sc_hd__einvn_1_nbti10y_sp50).
pub fn write_aged_netlist_as(
    model: &CellModel,
    kit_text: &str,
    corner: &Corner,
    input: &AgeingInput,
    dir: &Path,
    name: &str,
) -> Result<(AgeingRecord, std::path::PathBuf)> {
    let cell = &model.subckt.name;
    let (record, mut text) = age_cell(model, kit_text, corner, &input.table, input.k_override.as_deref())?;
    if name != cell {
        text = format!("* written as {name}, the cell's name in a merged library\n{}", rename_subckt(&text, cell, name)?);
    }
    let path = dir.join(format!("{name}.sp"));
    crate::output::write_atomic(&path, text)?;
    Ok((record, path))
}

/// The netlist with the subcircuit `cell` renamed on its .subckt line and on an .ends line that
/// names it. Every other line is kept as it is.
pub fn rename_subckt(text: &str, cell: &str, name: &str) -> Result<String> {
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("'{name}' is not a subcircuit name of letters, digits and underscores");
    }
    let mut out = String::with_capacity(text.len() + 2 * name.len());
    let mut headers = 0;
    let mut inside = false;
    for line in text.lines() {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let first = tokens.first().copied().unwrap_or_default();
        let renamed = if first.eq_ignore_ascii_case(".subckt") && tokens.get(1) == Some(&cell) {
            headers += 1;
            inside = true;
            true
        } else if inside && first.eq_ignore_ascii_case(".ends") {
            inside = false;
            tokens.get(1) == Some(&cell)
        } else {
            false
        };
        if renamed {
            // the second word is replaced in place, so the spacing of the line is kept
            let after_first = line.find(first).unwrap_or_default() + first.len();
            let start = after_first + (line[after_first..].len() - line[after_first..].trim_start().len());
            out.push_str(&line[..start]);
            out.push_str(name);
            out.push_str(&line[start + cell.len()..]);
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    if inside {
        bail!("subcircuit {cell} is not closed in the netlist");
    }
    if headers != 1 {
        bail!("the netlist holds {headers} subcircuits named {cell}, and one is expected");
    }
    Ok(out)
}

/// Stress, shift and stress probability of one PMOS.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DeviceShift {
    pub device: String,
    pub gate: String,
    pub alpha: f64,
    pub shift_mv: f64,
}

/// The ageing of a cell at an aged corner, as written into its results, header and report.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct AgeingRecord {
    pub years: f64,
    /// None under the dc setting
    pub signal_probability: Option<f64>,
    pub stress_temp: f64,
    pub stress_vdd: f64,
    pub dvt_ref_mv: f64,
    pub k_volts: f64,
    /// the `--k` override of the run, as given
    pub k_override: Option<String>,
    pub assumptions: String,
    pub devices: Vec<DeviceShift>,
}

impl AgeingRecord {
    pub fn stress(&self) -> String {
        match self.signal_probability {
            Some(probability) => format!("signal probability {probability}"),
            None => "dc, every PMOS under stress all of the time".to_string(),
        }
    }

    /// Corner-wide part, which every cell of a library must share.
    pub fn corner_line(&self) -> String {
        let source = match &self.k_override {
            Some(spec) => format!("overridden by --k {spec}"),
            None => "from the ageing table".to_string(),
        };
        format!(
            "NBTI for {} years, {}, stressed at {} C and {} V; dVt_ref {} mV ({source}), K {:.4e} V s^-1/6",
            self.years,
            self.stress(),
            self.stress_temp,
            self.stress_vdd,
            self.dvt_ref_mv,
            self.k_volts
        )
    }
}

/// Shifts of every PMOS of a cell at an aged corner, and its aged subcircuit text.
pub fn age_cell(
    model: &CellModel,
    kit_text: &str,
    corner: &Corner,
    table: &AgeingTable,
    k_override: Option<&str>,
) -> Result<(AgeingRecord, String)> {
    let cell = &model.subckt.name;
    let ageing = corner
        .ageing
        .as_ref()
        .ok_or_else(|| anyhow!("corner {} is not aged", corner.name))?;
    let dvt_ref_mv = table
        .dvt_ref_mv(ageing.stress_temp, ageing.stress_vdd)
        .with_context(|| format!("aged corner {}", corner.name))?;

    // an override of another stress row leaves this corner's dVt_ref as the table gives it
    let applied_override = match k_override {
        Some(spec) => {
            let row = parse_override(spec)?;
            same_condition(&row, ageing.stress_temp, ageing.stress_vdd).then(|| spec.to_string())
        }
        None => None,
    };

    let alphas = match ageing.signal_probability {
        Some(probability) => {
            let signal = model
                .inputs
                .iter()
                .map(|pin| (pin.clone(), probability))
                .collect();
            stress_probabilities(model, &signal, probability)?
        }
        None => dc_stress_probabilities(model),
    };
    let devices: Vec<DeviceShift> = alphas
        .into_iter()
        .map(|(device, alpha)| {
            let gate = model
                .subckt
                .devices
                .iter()
                .find(|candidate| candidate.name == device)
                .map(|candidate| candidate.gate.clone())
                .unwrap_or_default();
            DeviceShift {
                shift_mv: threshold_shift_mv(dvt_ref_mv, alpha, ageing.years),
                device,
                gate,
                alpha,
            }
        })
        .collect();

    let record = AgeingRecord {
        years: ageing.years,
        signal_probability: ageing.signal_probability,
        stress_temp: ageing.stress_temp,
        stress_vdd: ageing.stress_vdd,
        dvt_ref_mv,
        k_volts: k_volts(dvt_ref_mv),
        k_override: applied_override,
        assumptions: table.assumptions.clone(),
        devices,
    };
    let shifts: Vec<(String, f64)> = record
        .devices
        .iter()
        .map(|device| (device.device.clone(), device.shift_mv))
        .collect();
    let body = aged_subckt(kit_text, cell, &shifts)?;
    let text = format!(
        "* {cell} aged for {}, written by scaledlib {}\n* {}\n{body}",
        corner.name,
        env!("CARGO_PKG_VERSION"),
        record.corner_line()
    );
    Ok((record, text))
}

// aged subcircuit

/// The cell's subcircuit with a series source `Vnbti<k>` on the gate of PMOS k, which
/// holds the gate `dVt_k` above its net and so weakens the device. NMOS lines are kept
/// as they are.
pub fn aged_subckt(subckt_text: &str, cell: &str, shifts_mv: &[(String, f64)]) -> Result<String> {
    let subckt = read_subckt(subckt_text, cell)?;

    // shifts against devices
    let mut shifts: BTreeMap<&str, f64> = BTreeMap::new();
    for (name, shift) in shifts_mv {
        let Some(device) = subckt.devices.iter().find(|device| &device.name == name) else {
            bail!("{cell}: shift for {name}, which is not a device of the cell");
        };
        if device.kind != MosKind::Pmos {
            bail!("{cell}: shift for {name}, which is an NMOS");
        }
        if !shift.is_finite() || *shift < 0.0 {
            bail!("{cell}: shift of {name} is {shift} mV, where a shift of 0 or more is expected");
        }
        if shifts.insert(name, *shift).is_some() {
            bail!("{cell}: {name} is given two shifts");
        }
    }

    // new nets must not meet the cell's own
    let mut names: BTreeSet<&str> = subckt.ports.iter().map(String::as_str).collect();
    for device in &subckt.devices {
        names.extend([
            device.name.as_str(),
            device.drain.as_str(),
            device.gate.as_str(),
            device.source.as_str(),
            device.body.as_str(),
        ]);
    }

    let mut gates: BTreeMap<&str, String> = BTreeMap::new();
    let mut sources = Vec::new();
    for (index, device) in subckt
        .devices
        .iter()
        .filter(|device| device.kind == MosKind::Pmos)
        .enumerate()
    {
        let shift = *shifts
            .get(device.name.as_str())
            .ok_or_else(|| anyhow!("{cell}: no shift is given for PMOS {}", device.name))?;
        let net = format!("{}_nbti{index}", device.gate);
        let source = format!("Vnbti{index}");
        for new in [&net, &source] {
            if names.iter().any(|name| name.eq_ignore_ascii_case(new)) {
                bail!("{cell}: {new} is already a name in the cell");
            }
        }
        sources.push(format!(
            "* {} pfet gate {}: {shift:.2} mV\n{source} {net} {} DC {:.6}",
            device.name,
            device.gate,
            device.gate,
            shift * 1e-3
        ));
        gates.insert(device.name.as_str(), net);
    }

    let block = subckt_block(subckt_text, cell)?;
    let mut text = String::new();
    for line in &block {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let first = tokens.first().copied().unwrap_or_default();
        if first.eq_ignore_ascii_case(".ends") {
            for source in &sources {
                text.push_str(source);
                text.push('\n');
            }
        }
        match gates.get(first) {
            Some(net) => {
                let mut tokens = tokens.clone();
                tokens[2] = net.as_str();
                text.push_str(&tokens.join(" "));
            }
            None => text.push_str(line),
        }
        text.push('\n');
    }
    Ok(text)
}

/// Lines of the subcircuit from .subckt to .ends, continuations joined.
fn subckt_block(text: &str, cell: &str) -> Result<Vec<String>> {
    let mut block: Vec<String> = Vec::new();
    let mut inside = false;
    for raw in text.lines() {
        let line = raw.trim();
        let mut tokens = line.split_whitespace();
        let first = tokens.next().unwrap_or_default();
        if !inside {
            if first.eq_ignore_ascii_case(".subckt") && tokens.next() == Some(cell) {
                inside = true;
                block.push(line.to_string());
            }
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            let previous = block.last_mut().expect("the .subckt line comes first");
            previous.push(' ');
            previous.push_str(rest.trim());
            continue;
        }
        block.push(line.to_string());
        if first.eq_ignore_ascii_case(".ends") {
            return Ok(block);
        }
    }
    bail!("subcircuit {cell} is not closed in the netlist")
}

#[cfg(test)]
mod tests {
    use super::*;

    const TABLE: &str = r#"
assumptions = "50 mV after ten years of DC stress at 100 C and 1.80 V"

[[row]]
temp_c = 100
vdd = 1.80
dvt_ref_mv = 50.0

[[row]]
temp_c = 25
vdd = 1.80
dvt_ref_mv = 18.1
"#;

    fn table() -> AgeingTable {
        AgeingTable::parse(TABLE).unwrap()
    }

    #[test]
    fn lookup_matches_decimal_spellings() {
        let table = table();
        assert_eq!(table.dvt_ref_mv(100.0, 1.8).unwrap(), 50.0);
        assert_eq!(table.dvt_ref_mv(25.0, 1.80).unwrap(), 18.1);
        assert_eq!(table.dvt_ref_mv(25.0, 1.8 + 0.9e-6).unwrap(), 18.1);
    }

    #[test]
    fn lookup_just_past_tolerance_is_refused() {
        let table = table();
        for (temp, vdd) in [
            (100.0, 1.8 + 1.1e-6),
            (100.0, 1.8 - 1.1e-6),
            (100.0 + 1.1e-6, 1.8),
            (25.0 - 1.1e-6, 1.8),
        ] {
            let error = format!("{:#}", table.dvt_ref_mv(temp, vdd).unwrap_err());
            assert!(error.contains("has no row"), "{error}");
        }
        let error = format!("{:#}", table.dvt_ref_mv(100.0, 1.6).unwrap_err());
        assert!(error.contains("100 C, 1.6 V"), "{error}");
    }

    #[test]
    fn override_replaces_one_row() {
        let table = table().with_override("100,1.80=80").unwrap();
        assert_eq!(table.dvt_ref_mv(100.0, 1.8).unwrap(), 80.0);
        assert_eq!(table.dvt_ref_mv(25.0, 1.8).unwrap(), 18.1);
        let spaced = self::table().with_override(" 25 , 1.8 = 20.5 ").unwrap();
        assert_eq!(spaced.dvt_ref_mv(25.0, 1.8).unwrap(), 20.5);
    }

    #[test]
    fn garbled_overrides_fail() {
        let table = table();
        for spec in [
            "",
            "100,1.80",
            "100=80",
            "100;1.80=80",
            "100,1.80=",
            "100,1.80=80mV",
            "100,1.80,2=80",
            "100,1.80=80=90",
            "x,1.80=80",
            "100,1.80=nan",
            "100,1.80=inf",
            "100,1.80=0",
            "100,1.80=-5",
            "100,1.80=200.001",
            "100,1.80=1e9",
            "100,0=80",
            "-300,1.80=80",
        ] {
            assert!(table.with_override(spec).is_err(), "{spec}");
        }
    }

    #[test]
    fn dvt_ref_limit_is_200_mv() {
        assert_eq!(table().with_override("100,1.80=200").unwrap().dvt_ref_mv(100.0, 1.8).unwrap(), 200.0);
        let error = format!("{:#}", table().with_override("100,1.80=200.001").unwrap_err());
        assert!(error.contains("200.001 mV") && error.contains("at most 200 mV"), "{error}");

        assert!(AgeingTable::parse(&TABLE.replace("18.1", "200")).is_ok());
        let error = format!("{:#}", AgeingTable::parse(&TABLE.replace("18.1", "200.001")).unwrap_err());
        assert!(error.contains("25 C, 1.8 V") && error.contains("at most 200 mV"), "{error}");
    }

    #[test]
    fn override_of_a_missing_row_fails() {
        let error = format!("{:#}", table().with_override("100,1.08=80").unwrap_err());
        assert!(error.contains("100 C, 1.08 V"), "{error}");
    }

    #[test]
    fn bad_tables_fail() {
        let duplicate = format!("{TABLE}\n[[row]]\ntemp_c = 100.0\nvdd = 1.8\ndvt_ref_mv = 60\n");
        let unknown = format!("{TABLE}\n[[row]]\ntemp_c = 0\nvdd = 1.8\ndvt_ref_mv = 9\nk = 1\n");
        let negative = TABLE.replace("18.1", "-18.1");
        let missing = TABLE.replace("dvt_ref_mv = 18.1", "");
        let bare = "assumptions = \"none\"\nrow = []\n";
        let silent = TABLE.replace(
            "50 mV after ten years of DC stress at 100 C and 1.80 V",
            " ",
        );
        for text in [
            duplicate.as_str(),
            unknown.as_str(),
            negative.as_str(),
            missing.as_str(),
            bare,
            silent.as_str(),
            "row = 1",
        ] {
            assert!(AgeingTable::parse(text).is_err(), "{text}");
        }
    }

    #[test]
    fn bus_reaches_through_a_source_terminal_only_nets_joined_to_z() {
        let text = include_str!("../tests/cases/ageing/einvn_split_enable.sp");
        let model =
            CellModel::from_subckt(read_subckt(text, "einvn_split_enable").unwrap()).unwrap();
        for (a, reached) in [(true, vec!["Z", "n1"]), (false, vec!["Z"])] {
            let vector = [("A".to_string(), a), ("TE_B".to_string(), true)];
            let levels = model.evaluate(&vector).unwrap();
            for bus in [Level::One, Level::Zero] {
                let mut expected = levels.clone();
                for net in &reached {
                    expected.insert(net.to_string(), bus);
                }
                assert_eq!(
                    bus_levels(&model, &levels, bus),
                    expected,
                    "A={a} bus {bus:?}"
                );
            }
        }
    }

    #[test]
    fn probability_limits() {
        for value in [0.0, 0.5, 1.0] {
            assert!(check_probability(value).is_ok());
        }
        for value in [-1e-12, 1.0 + 1e-12, f64::NAN, f64::INFINITY] {
            assert!(check_probability(value).is_err(), "{value}");
        }
    }
}
