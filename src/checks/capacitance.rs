use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, bail};

use super::reports::{AgedNetlists, Kind, Tally, Target};
use super::scan;
use crate::cell::{CellModel, read_kit_subckt};
use crate::characterise::capacitance::measured_pins;
use crate::config::{Corner, kit_spice, model_library};
use crate::sim::runner::run_deck;

const BOUND_PCT: f64 = 10.0;
const RESISTOR_OHM: f64 = 10e3;

// the pin counts as settled within this share of VDD of its final level
const SETTLED: f64 = 1e-3;

// each step gets this long to settle before the next one
const WINDOW_NS: f64 = 5.0;

// the library writer writes every number with ten significant digits
const WRITTEN_DIGITS: i32 = 10;

pub struct CapacitanceRow {
    pub cell: String,
    pub pin: String,
    pub edge: String,
    /// the side state that charges the most on this edge
    pub state: String,
    pub liberty_ff: f64,
    pub rc_ff: f64,
    pub error_pct: f64,
}

pub struct CapacitanceReport {
    pub rows: Vec<CapacitanceRow>,
    pub states: Vec<StateCharge>,
    pub written: Written,
    pub worst_pct: f64,
    pub bound_pct: f64,
}

/// A pin's capacitance as the library states it, beside the mean of its stated rise and fall
/// capacitance, in fF, and the difference that rounding each to the written digits allows.
#[derive(Debug, Clone, PartialEq)]
pub struct Written {
    pub pin: String,
    pub capacitance_ff: f64,
    pub mean_ff: f64,
    pub allowed_ff: f64,
}

impl Written {
    pub fn new(pin: &str, capacitance_pf: f64, rise_pf: f64, fall_pf: f64) -> Written {
        let mean_pf = 0.5 * (rise_pf + fall_pf);
        // the writer rounds the mean of the unrounded rise and fall, and each of those
        let allowed_pf = 0.5 * digit(capacitance_pf) + 0.25 * (digit(rise_pf) + digit(fall_pf)) + 4.0 * f64::EPSILON * mean_pf.abs();
        Written {
            pin: pin.to_string(),
            capacitance_ff: capacitance_pf * 1e3,
            mean_ff: mean_pf * 1e3,
            allowed_ff: allowed_pf * 1e3,
        }
    }

    pub fn difference_ff(&self) -> f64 {
        self.capacitance_ff - self.mean_ff
    }

    pub fn holds(&self) -> bool {
        self.difference_ff().abs() <= self.allowed_ff
    }

    fn describe(&self) -> String {
        format!(
            "{} capacitance {:.6} fF against the mean of its rise and fall {:.6} fF, {:+.1e} fF (allowed {:.1e} fF)",
            self.pin,
            self.capacitance_ff,
            self.mean_ff,
            self.difference_ff(),
            self.allowed_ff
        )
    }
}

/// The place value of the last of the written significant digits of a number.
fn digit(value: f64) -> f64 {
    if value == 0.0 {
        return 0.0;
    }
    10f64.powi(value.abs().log10().floor() as i32 - (WRITTEN_DIGITS - 1))
}

/// Capacitance of one pin by charge through a resistor, in fF, for a rising and a falling step.
#[derive(Debug, Clone, PartialEq)]
pub struct Charge {
    pub rise_ff: f64,
    pub fall_ff: f64,
}

/// The RC result of one side state, named as PIN=0,PIN=1.
#[derive(Debug, Clone, PartialEq)]
pub struct StateCharge {
    pub state: String,
    pub charge: Charge,
}

/// Runs the RC charge at every side state and compares the largest of each edge with the library.
pub fn capacitance_by_rc(
    corner: &Corner,
    lib: &Path,
    cell: &str,
    pin: &str,
    states: &[Vec<(String, bool)>],
    run_dir: &Path,
) -> Result<CapacitanceReport> {
    if corner.kit_corner() != corner.name {
        bail!("corner {} is aged, so the RC run needs the aged subcircuit of {cell}", corner.name);
    }
    let text = std::fs::read_to_string(lib).with_context(|| format!("cannot read Liberty {}", lib.display()))?;
    capacitance_of_text(corner, &text, &lib.display().to_string(), cell, pin, states, &kit_spice()?, run_dir)
}

/// The check on a library already read, named `lib` in errors, with the cell's subcircuit from
/// `netlist`: the kit's netlist at a fresh corner, an aged subcircuit at an aged one.
#[allow(clippy::too_many_arguments)]
pub fn capacitance_of_text(
    corner: &Corner,
    text: &str,
    lib: &str,
    cell: &str,
    pin: &str,
    states: &[Vec<(String, bool)>],
    netlist: &Path,
    run_dir: &Path,
) -> Result<CapacitanceReport> {
    let stated = liberty_capacitance(text, corner, cell, pin).with_context(|| format!("in {lib}"))?;
    let spice = std::fs::read_to_string(netlist).with_context(|| format!("cannot read netlist {}", netlist.display()))?;
    let subcircuit = scan::subcircuit(&spice, cell).with_context(|| format!("in {}", netlist.display()))?;
    if states.is_empty() {
        bail!("no side state is given");
    }
    let models = model_library()?;
    let mut charges = Vec::with_capacity(states.len());
    for (index, side) in states.iter().enumerate() {
        let dir = run_dir.join("rc").join(pin).join(format!("state{}", index + 1));
        std::fs::create_dir_all(&dir).with_context(|| format!("cannot make run folder {}", dir.display()))?;
        std::fs::write(dir.join("cell.sp"), &subcircuit.text)?;
        let circuit = cell_circuit(corner, cell, pin, side, &stated.inputs, &subcircuit.ports, &models)?;
        charges.push(StateCharge {
            state: state_label(side),
            charge: charge_by_rc(corner, &circuit, &dir)?,
        });
    }

    let [(rise_state, rise_ff), (fall_state, fall_ff)] = largest(&charges)?;
    let rows = [
        ("rise", rise_state, stated.rise_ff, rise_ff),
        ("fall", fall_state, stated.fall_ff, fall_ff),
    ]
    .into_iter()
    .map(|(edge, state, liberty_ff, rc_ff)| CapacitanceRow {
        cell: cell.to_string(),
        pin: pin.to_string(),
        edge: edge.to_string(),
        state,
        liberty_ff,
        rc_ff,
        error_pct: (liberty_ff - rc_ff).abs() / rc_ff * 100.0,
    })
    .collect();
    Ok(judge_capacitance(rows, charges, stated.written))
}

pub fn state_label(side: &[(String, bool)]) -> String {
    if side.is_empty() {
        return "none".to_string();
    }
    side.iter()
        .map(|(name, high)| format!("{name}={}", u8::from(*high)))
        .collect::<Vec<_>>()
        .join(",")
}

/// The largest rise and the largest fall over the states, each with its state.
pub fn largest(states: &[StateCharge]) -> Result<[(String, f64); 2]> {
    let mut rise: Option<(&str, f64)> = None;
    let mut fall: Option<(&str, f64)> = None;
    for StateCharge { state, charge } in states {
        if !(charge.rise_ff.is_finite() && charge.fall_ff.is_finite()) {
            bail!("state {state} charges {} fF rising and {} fF falling", charge.rise_ff, charge.fall_ff);
        }
        if rise.is_none_or(|(_, known)| charge.rise_ff > known) {
            rise = Some((state, charge.rise_ff));
        }
        if fall.is_none_or(|(_, known)| charge.fall_ff > known) {
            fall = Some((state, charge.fall_ff));
        }
    }
    let (Some((rise_state, rise_ff)), Some((fall_state, fall_ff))) = (rise, fall) else {
        bail!("no side state was charged");
    };
    Ok([(rise_state.to_string(), rise_ff), (fall_state.to_string(), fall_ff)])
}

pub fn judge_capacitance(rows: Vec<CapacitanceRow>, states: Vec<StateCharge>, written: Written) -> CapacitanceReport {
    let worst_pct = scan::worst(rows.iter().map(|row| row.error_pct));
    CapacitanceReport {
        rows,
        states,
        written,
        worst_pct,
        bound_pct: BOUND_PCT,
    }
}

impl CapacitanceReport {
    pub fn passed(&self) -> bool {
        !self.rows.is_empty() && self.worst_pct <= self.bound_pct && self.written.holds()
    }

    pub fn table(&self) -> String {
        let mut out = String::from("| side state | RC rise (fF) | RC fall (fF) |\n|---|---|---|\n");
        for StateCharge { state, charge } in &self.states {
            let _ = writeln!(out, "| {state} | {:.4} | {:.4} |", charge.rise_ff, charge.fall_ff);
        }
        out.push_str("\n| cell | pin | edge | largest at | Liberty (fF) | RC charge (fF) | error (%) |\n|---|---|---|---|---|---|---|\n");
        for row in &self.rows {
            let _ = writeln!(
                out,
                "| {} | {} | {} | {} | {:.4} | {:.4} | {:.2} |",
                row.cell, row.pin, row.edge, row.state, row.liberty_ff, row.rc_ff, row.error_pct
            );
        }
        let verdict = if self.passed() { "pass" } else { "fail" };
        let _ = writeln!(out, "\nStated {}.", self.written.describe());
        let _ = writeln!(
            out,
            "Worst error {:.2}% against a bound of {}% ({verdict}).",
            self.worst_pct, self.bound_pct
        );
        out
    }
}

/// Every pin of a cell that characterisation measures, at the side states it measures them at.
pub fn cell_by_rc(corner: &Corner, text: &str, lib: &str, cell: &str, netlist: &Path, run_dir: &Path) -> Result<Vec<CapacitanceReport>> {
    let model = CellModel::from_subckt(read_kit_subckt(cell)?)?;
    let mut reports = Vec::new();
    for (pin, states) in measured_pins(&model)? {
        let report = capacitance_of_text(corner, text, lib, cell, &pin, &states, netlist, run_dir).with_context(|| format!("pin {pin} of {cell}"))?;
        reports.push(report);
    }
    Ok(reports)
}

/// The RC charge of every side state of every pin, then each pin's largest against the library.
pub fn cell_section(reports: &[CapacitanceReport]) -> String {
    let mut out = String::from("| pin | side state | RC rise (fF) | RC fall (fF) |\n|---|---|---|---|\n");
    for report in reports {
        let pin = report.rows.first().map_or("", |row| row.pin.as_str());
        for StateCharge { state, charge } in &report.states {
            let _ = writeln!(out, "| {pin} | {state} | {:.4} | {:.4} |", charge.rise_ff, charge.fall_ff);
        }
    }
    out.push_str("\n| pin | edge | largest at | Liberty (fF) | RC charge (fF) | error (%) | result |\n|---|---|---|---|---|---|---|\n");
    for row in reports.iter().flat_map(|report| &report.rows) {
        let verdict = if row.error_pct <= BOUND_PCT { "pass" } else { "miss" };
        let _ = writeln!(
            out,
            "| {} | {} | {} | {:.4} | {:.4} | {:.2} | {verdict} |",
            row.pin, row.edge, row.state, row.liberty_ff, row.rc_ff, row.error_pct
        );
    }
    out.push_str("\n| pin | capacitance (fF) | mean of rise and fall (fF) | difference (fF) | allowed (fF) | result |\n|---|---|---|---|---|---|\n");
    for written in reports.iter().map(|report| &report.written) {
        let verdict = if written.holds() { "pass" } else { "miss" };
        let _ = writeln!(
            out,
            "| {} | {:.9} | {:.9} | {:+.1e} | {:.1e} | {verdict} |",
            written.pin,
            written.capacitance_ff,
            written.mean_ff,
            written.difference_ff(),
            written.allowed_ff
        );
    }
    out
}

/// The row with the largest error over all pins, as a share of the bound, and in words. A stated
/// capacitance that is not the mean of its rise and fall counts too, as its difference over the
/// rounding allowed; one within the rounding is no figure of the check and is left out.
pub fn worst_of_cell(reports: &[CapacitanceReport]) -> (f64, String) {
    let mut ratios = Vec::new();
    let mut figures = Vec::new();
    for row in reports.iter().flat_map(|report| &report.rows) {
        ratios.push(row.error_pct / BOUND_PCT);
        figures.push(format!(
            "{} {} at {}: {:.2}% (Liberty {:.4} fF, RC {:.4} fF) against {BOUND_PCT}%",
            row.pin, row.edge, row.state, row.error_pct, row.liberty_ff, row.rc_ff
        ));
    }
    if ratios.is_empty() {
        return (f64::NAN, "no pin was compared".to_string());
    }
    for written in reports.iter().map(|report| &report.written).filter(|written| !written.holds()) {
        ratios.push(written.difference_ff().abs() / written.allowed_ff);
        figures.push(written.describe());
    }
    match super::reports::worst_index(&ratios) {
        Some(index) => (ratios[index], figures.swap_remove(index)),
        None => (f64::NAN, "no pin was compared".to_string()),
    }
}

#[derive(clap::Args, Debug)]
pub struct Args {
    #[command(flatten)]
    pub target: Target,
    #[command(flatten)]
    pub aged: AgedNetlists,
}

pub fn run(args: Args) -> Result<()> {
    let config = args.target.setup.load()?;
    let judging = args.target.start(Kind::Capacitance, &config)?;
    let corner = judging.corner;
    args.aged.check(corner)?;
    let lib = args.target.lib.display().to_string();
    let kit = kit_spice()?;
    let mut tally = Tally::default();
    for cell in &judging.cells {
        let judged = args.aged.subcircuit(corner, cell, &args.target.setup.build).and_then(|aged| {
            let netlist = aged.unwrap_or_else(|| kit.clone());
            let dir = args.target.run_dir(Kind::Capacitance, &corner.name, cell);
            Ok((cell_by_rc(corner, &judging.library.text, &lib, cell, &netlist, &dir)?, netlist))
        });
        match judged {
            Ok((pins, netlist)) => {
                let (ratio, worst) = worst_of_cell(&pins);
                let passed = pins.iter().all(CapacitanceReport::passed);
                let section = format!("Charged on {}.\n\n{}", crate::config::shown_path(&netlist), cell_section(&pins));
                tally.judged(cell, ratio, worst, passed, &section);
            }
            Err(error) => tally.not_judged(cell, &error),
        }
    }
    let method = format!(
        "Each input pin, and each three-state output with its driver off, is charged through {} kOhm at every side state that characterisation measures it at, and the largest charge of each edge is compared with the library's rise_capacitance and fall_capacitance, within {BOUND_PCT}%. Each pin's capacitance must be the mean of its rise_capacitance and fall_capacitance within the rounding of {WRITTEN_DIGITS} significant digits.",
        RESISTOR_OHM / 1e3
    );
    tally.finish(&judging, method, args.target.report.as_deref())
}

/// A pin's rise and fall capacitance in a Liberty text, in fF, its capacitance against their
/// mean, and the cell's input pins.
pub struct Stated {
    pub rise_ff: f64,
    pub fall_ff: f64,
    pub written: Written,
    pub inputs: Vec<String>,
}

pub fn liberty_capacitance(text: &str, corner: &Corner, cell: &str, pin: &str) -> Result<Stated> {
    let text = scan::strip_comments(text)?;
    let library = scan::library(&text)?;
    let top = scan::level(library.body)?;
    scan::check_corner(&top, corner)?;
    scan::check_load_unit(&top)?;
    let cell_level = scan::one_cell(&top, cell)?;
    let mut inputs = Vec::new();
    let mut stated = None;
    for group in cell_level.groups.iter().filter(|group| group.kind == "pin") {
        let [name] = group.args.as_slice() else {
            bail!("cell {cell} has a pin group with {} names", group.args.len());
        };
        let pin_level = scan::level(group.body)?;
        let place = format!("pin {name} of {cell}");
        if scan::single(&pin_level.attributes, "direction", &place)?.trim_matches('"') == "input" {
            inputs.push(name.clone());
        }
        if name == pin {
            if stated.is_some() {
                bail!("cell {cell} has pin {pin} twice");
            }
            let value = |name: &str| -> Result<f64> { scan::number(scan::single(&pin_level.attributes, name, &place)?, name) };
            let (rise, fall) = (value("rise_capacitance")?, value("fall_capacitance")?);
            stated = Some((rise * 1e3, fall * 1e3, Written::new(pin, value("capacitance")?, rise, fall)));
        }
    }
    let Some((rise_ff, fall_ff, written)) = stated else {
        bail!("cell {cell} has no pin {pin}");
    };
    if !(rise_ff > 0.0 && fall_ff > 0.0) {
        bail!("pin {pin} of {cell} has capacitance {rise_ff} fF rising and {fall_ff} fF falling, not both positive");
    }
    Ok(Stated { rise_ff, fall_ff, written, inputs })
}

/// The cell with the measured pin on node `pin`, each other input held by a source and each output left open.
fn cell_circuit(
    corner: &Corner,
    cell: &str,
    pin: &str,
    side: &[(String, bool)],
    inputs: &[String],
    ports: &[String],
    models: &Path,
) -> Result<String> {
    for (name, _) in side {
        if name == pin || !inputs.contains(name) {
            bail!("side state {name} is not another input of {cell}");
        }
        if side.iter().filter(|(other, _)| other == name).count() > 1 {
            bail!("side state {name} is given twice");
        }
    }
    for input in inputs.iter().filter(|input| *input != pin) {
        if !side.iter().any(|(name, _)| name == input) {
            bail!("input {input} of {cell} has no side state");
        }
    }
    if !ports.iter().any(|port| port == pin) {
        bail!("the subcircuit of {cell} has no port {pin}");
    }

    let models = models.to_str().context("the model library path is not valid UTF-8")?;
    let mut circuit = String::new();
    writeln!(circuit, ".lib \"{models}\" {}", corner.process)?;
    writeln!(circuit, ".include \"cell.sp\"")?;
    writeln!(circuit, "vpwr vpwr 0 {}", corner.vdd)?;
    for (name, high) in side {
        if !ports.contains(name) {
            bail!("the subcircuit of {cell} has no port {name}");
        }
        writeln!(circuit, "vside_{name} side_{name} 0 {}", if *high { corner.vdd } else { 0.0 })?;
    }
    let nodes: Vec<String> = ports
        .iter()
        .map(|port| match scan::is_supply(port) {
            Some(node) => node.to_string(),
            None if port == pin => "pin".to_string(),
            None if side.iter().any(|(name, _)| name == port) => format!("side_{port}"),
            None => format!("open_{port}"),
        })
        .collect();
    writeln!(circuit, "xcell {} {cell}", nodes.join(" "))?;
    Ok(circuit)
}

/// Charges node `pin` of the circuit from a step through a resistor. The charge drawn until the
/// pin has settled, over VDD, is its capacitance.
pub fn charge_by_rc(corner: &Corner, circuit: &str, dir: &Path) -> Result<Charge> {
    let vdd = corner.vdd;
    let rise_start = 0.1;
    let fall_start = rise_start + WINDOW_NS;
    let stop = fall_start + WINDOW_NS;
    let high = vdd * (1.0 - SETTLED);
    let low = vdd * SETTLED;

    let mut deck = String::new();
    writeln!(
        deck,
        "* pin capacitance by charging through {} kOhm at {}",
        RESISTOR_OHM / 1e3,
        corner.name
    )?;
    deck.push_str(circuit);
    if !circuit.ends_with('\n') {
        deck.push('\n');
    }
    writeln!(deck, ".temp {}", corner.temp)?;
    writeln!(deck)?;
    writeln!(
        deck,
        "vstep source 0 pwl(0 0 {rise_start}n 0 {}n {vdd} {fall_start}n {vdd} {}n 0)",
        rise_start + 0.001,
        fall_start + 0.001
    )?;
    writeln!(deck, "rcharge source pin {RESISTOR_OHM}")?;
    writeln!(deck)?;

    // the last crossing of the settling level in each window is where the pin has settled
    writeln!(deck, ".control")?;
    writeln!(deck, "tran 1p {stop}n 0 1p")?;
    writeln!(
        deck,
        "meas tran rise_settled when v(pin)={high:.6} cross=last from={rise_start}n to={fall_start}n"
    )?;
    writeln!(deck, "meas tran rise_charge integ i(vstep) from={rise_start}n to=rise_settled")?;
    writeln!(deck, "meas tran rise_end find v(pin) at={fall_start}n")?;
    writeln!(
        deck,
        "meas tran fall_settled when v(pin)={low:.6} cross=last from={fall_start}n to={stop}n"
    )?;
    writeln!(deck, "meas tran fall_charge integ i(vstep) from={fall_start}n to=fall_settled")?;
    writeln!(deck, "meas tran fall_end find v(pin) at={}n", stop - 0.1)?;
    writeln!(deck, "echo point rc")?;
    writeln!(deck, ".endc")?;
    writeln!(deck, ".end")?;

    let run = run_deck(dir, "rc", &deck)?;
    let names = ["rise_settled", "rise_charge", "rise_end", "fall_settled", "fall_charge", "fall_end"];
    let points = run.points(&names)?;
    let [(_, values)] = points.as_slice() else {
        bail!("expected one point in {}, found {}", run.deck.display(), points.len());
    };
    let [rise_settled, rise_charge, rise_end, fall_settled, fall_charge, fall_end] = values.as_slice() else {
        bail!("expected {} measures in {}", names.len(), run.deck.display());
    };

    if (rise_end - vdd).abs() > SETTLED * vdd || fall_end.abs() > SETTLED * vdd {
        bail!(
            "the pin ends its windows at {rise_end} V and {fall_end} V, not settled, in {}",
            run.deck.display()
        );
    }
    if !(*rise_settled > rise_start * 1e-9 && *fall_settled > fall_start * 1e-9) {
        bail!(
            "the pin settles at {rise_settled} s and {fall_settled} s, not after its steps, in {}",
            run.deck.display()
        );
    }

    capacitance_from_charge(*rise_charge, *fall_charge, vdd).with_context(|| format!("in {}", run.deck.display()))
}

/// Charges drawn from the step source, in coulombs, as capacitance in fF.
pub fn capacitance_from_charge(rise_charge: f64, fall_charge: f64, vdd: f64) -> Result<Charge> {
    // the step source sinks the current it delivers, so the rising charge is negative
    let rise_ff = -rise_charge / vdd * 1e15;
    let fall_ff = fall_charge / vdd * 1e15;
    if !(rise_ff > 0.0 && fall_ff > 0.0) {
        bail!("the charge gives {rise_ff} fF rising and {fall_ff} fF falling, not both positive");
    }
    Ok(Charge { rise_ff, fall_ff })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn open_outputs_and_tied_supplies() {
        let corner = Corner {
            name: "tt_025C_1v80".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
            ageing: None,
        };
        let ports: Vec<String> = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
            .iter()
            .map(|port| port.to_string())
            .collect();
        let inputs = vec!["A".to_string(), "TE_B".to_string()];
        let side = [("TE_B".to_string(), true)];
        let circuit = cell_circuit(&corner, "inv", "A", &side, &inputs, &ports, Path::new("m.spice")).unwrap();
        assert!(circuit.contains("vside_TE_B side_TE_B 0 1.8\n"));
        assert!(circuit.contains("xcell pin side_TE_B 0 0 vpwr vpwr open_Z inv\n"));
    }

    #[test]
    fn side_states_must_cover_the_other_inputs() {
        let corner = Corner {
            name: "tt_025C_1v80".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
            ageing: None,
        };
        let ports: Vec<String> = ["A", "TE_B", "VGND", "VPWR", "Z"].iter().map(|port| port.to_string()).collect();
        let inputs = vec!["A".to_string(), "TE_B".to_string()];
        let models = Path::new("m.spice");
        assert!(cell_circuit(&corner, "inv", "A", &[], &inputs, &ports, models).is_err());
        assert!(cell_circuit(&corner, "inv", "A", &[("A".into(), false)], &inputs, &ports, models).is_err());
        assert!(cell_circuit(&corner, "inv", "A", &[("Z".into(), false)], &inputs, &ports, models).is_err());
        let twice = [("TE_B".to_string(), false), ("TE_B".to_string(), true)];
        assert!(cell_circuit(&corner, "inv", "A", &twice, &inputs, &ports, models).is_err());
    }
}
