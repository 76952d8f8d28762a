use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::reports::{AgedNetlists, Kind, Tally, Target};
use super::scan;
use crate::config::{Corner, kit_spice, model_library};
use crate::liberty::Table;
use crate::sim::runner::run_deck;

const BOUND_PCT: f64 = 5.0;
const BOUND_NS: f64 = 0.002;

// every ramp starts here, and the output gets at least this long after the ramp to settle
const START_NS: f64 = 0.1;
const WINDOW_NS: f64 = 5.0;
const WINDOW_NS_PER_PF: f64 = 80.0;

// the output must start and end within this share of VDD of its rails
const RAIL_SHARE: f64 = 0.1;

const TABLES: [(&str, Edge); 4] = [
    ("cell_rise", Edge::Rise),
    ("cell_fall", Edge::Fall),
    ("rise_transition", Edge::Rise),
    ("fall_transition", Edge::Fall),
];

const TIMING_TYPES: [&str; 2] = ["combinational", "three_state_enable"];

// the check writes these itself, so a testbench must not
const DECK_LINES: [&str; 9] = [".control", ".endc", ".end", ".lib", ".include", ".temp", ".option", ".options", ".tran"];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    fn parse(word: &str) -> Result<Edge> {
        match word {
            "rise" => Ok(Edge::Rise),
            "fall" => Ok(Edge::Fall),
            _ => bail!("'{word}' is not an edge (rise or fall)"),
        }
    }
}

/// Thresholds of one edge, in percent of VDD.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeThresholds {
    pub input_pct: f64,
    pub output_pct: f64,
    pub slew_lower_pct: f64,
    pub slew_upper_pct: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Thresholds {
    pub rise: EdgeThresholds,
    pub fall: EdgeThresholds,
}

impl Thresholds {
    pub fn of(&self, edge: Edge) -> &EdgeThresholds {
        match edge {
            Edge::Rise => &self.rise,
            Edge::Fall => &self.fall,
        }
    }
}

/// One delay or slew table of the three-state output.
#[derive(Debug, Clone)]
pub struct LibraryTable {
    pub related_pin: String,
    pub timing_type: String,
    pub name: String,
    pub edge: Edge,
    pub table: Table,
}

/// What the check reads from the library for one cell.
#[derive(Debug, Clone)]
pub struct CellTables {
    pub thresholds: Thresholds,
    pub output: String,
    pub rise_capacitance_pf: f64,
    pub fall_capacitance_pf: f64,
    pub tables: Vec<LibraryTable>,
    /// three_state_disable groups read and left to the disable check
    pub disable_groups: usize,
    /// groups with when, one per side state, read and left to the fixed-point check
    pub when_groups: usize,
}

impl CellTables {
    pub fn capacitance_pf(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.rise_capacitance_pf,
            Edge::Fall => self.fall_capacitance_pf,
        }
    }
}

/// One bench of a testbench: source v<name> drives <name>_in, capacitor c<name> loads <name>_out.
#[derive(Debug, Clone, PartialEq)]
pub struct Bench {
    pub name: String,
    pub related_pin: String,
    pub output: String,
    pub timing_type: String,
    pub input_edge: Edge,
    pub output_edge: Edge,
}

#[derive(Debug, Clone)]
pub struct Testbench {
    pub ports: Option<Vec<String>>,
    pub benches: Vec<Bench>,
    pub text: String,
}

/// One run: a bench, the slew of its input and its external load.
#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub bench: usize,
    pub slew_ns: f64,
    pub load_pf: f64,
    /// time after the ramp for the output to reach its rail
    pub window_ns: f64,
}

impl Stimulus {
    /// A point whose window grows with its load, long enough for the weakest cell at ss.
    pub fn loaded(bench: usize, slew_ns: f64, load_pf: f64) -> Stimulus {
        Stimulus { bench, slew_ns, load_pf, window_ns: WINDOW_NS + WINDOW_NS_PER_PF * load_pf }
    }

    /// The window cut to three times the expected delay plus slew, where that is shorter. An
    /// output that has not reached its rail by then fails the run, so a low guess cannot pass.
    pub fn expecting(self, delay_ns: f64, transition_ns: f64) -> Stimulus {
        let expected = WINDOW_NS + 3.0 * (delay_ns.abs() + transition_ns.abs());
        if expected.is_finite() && expected < self.window_ns {
            Stimulus { window_ns: expected, ..self }
        } else {
            self
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub delay_ns: f64,
    pub transition_ns: f64,
}

/// A table point to simulate, with the library's value there.
#[derive(Debug, Clone)]
pub struct Point {
    pub arc: String,
    pub table: String,
    pub place: String,
    pub slew_ns: f64,
    pub index_pf: f64,
    pub external_pf: f64,
    pub library_ns: f64,
    pub stimulus: Stimulus,
}

#[derive(Debug, Clone)]
pub struct Row {
    pub point: Point,
    pub spice_ns: f64,
}

impl Row {
    pub fn error_ns(&self) -> f64 {
        self.point.library_ns - self.spice_ns
    }

    pub fn allowed_ns(&self) -> f64 {
        (self.spice_ns.abs() * BOUND_PCT / 100.0).max(BOUND_NS)
    }

    pub fn error_pct(&self) -> f64 {
        self.error_ns() / self.spice_ns.abs() * 100.0
    }
}

pub struct ThreeStateReport {
    pub corner: String,
    pub cell: String,
    pub rows: Vec<Row>,
    /// the row furthest over its own bound, as error over allowed error
    pub worst: Option<usize>,
    pub worst_ratio: f64,
    pub disable_groups: usize,
    pub when_groups: usize,
}

pub fn three_state_tables(
    corner: &Corner,
    lib: &Path,
    cell: &str,
    testbench: &Path,
    netlist: Option<&Path>,
    run_dir: &Path,
) -> Result<ThreeStateReport> {
    let text = std::fs::read_to_string(lib).with_context(|| format!("cannot read Liberty {}", lib.display()))?;
    three_state_of_text(corner, &text, &lib.display().to_string(), cell, testbench, netlist, run_dir)
}

/// The check on a library already read, named `lib` in errors.
pub fn three_state_of_text(
    corner: &Corner,
    text: &str,
    lib: &str,
    cell: &str,
    testbench: &Path,
    netlist: Option<&Path>,
    run_dir: &Path,
) -> Result<ThreeStateReport> {
    match (corner.is_aged(), netlist) {
        (true, None) => bail!("corner {} is aged, so the check needs the aged netlist of {cell}", corner.name),
        (false, Some(path)) => bail!(
            "corner {} is fresh and the check simulates the kit's {cell}, so netlist {} is refused",
            corner.name,
            path.display()
        ),
        _ => {}
    }
    let library = read_library(text, corner, cell).with_context(|| format!("in {lib}"))?;
    let bench_text = std::fs::read_to_string(testbench)
        .with_context(|| format!("cannot read testbench {}", testbench.display()))?;
    let bench = read_testbench(&bench_text).with_context(|| format!("in {}", testbench.display()))?;

    // the aged netlist or the kit's subcircuit, against the testbench's instance lines
    let netlist = match netlist {
        Some(path) => path.to_path_buf(),
        None => kit_spice()?,
    };
    let subcircuit = bench_subcircuit(&netlist, cell, &bench, testbench)?;

    let points = plan(&library, &bench)?;
    let stimuli: Vec<Stimulus> = points.iter().map(|point| point.stimulus.clone()).collect();
    let measured = run_subcircuit(corner, &library.thresholds, &subcircuit, &bench, &stimuli, run_dir, cell)?;

    let rows = points
        .into_iter()
        .zip(measured)
        .map(|(point, measured)| {
            let spice_ns = if point.table.starts_with("cell_") { measured.delay_ns } else { measured.transition_ns };
            Row { point, spice_ns }
        })
        .collect();
    let mut report = judge(&corner.name, cell, rows);
    report.disable_groups = library.disable_groups;
    report.when_groups = library.when_groups;
    Ok(report)
}

/// The cell's subcircuit from a netlist file, whose ports must be the testbench's.
pub(crate) fn bench_subcircuit(netlist: &Path, cell: &str, bench: &Testbench, testbench: &Path) -> Result<scan::Subcircuit> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read netlist {}", netlist.display()))?;
    let subcircuit = scan::subcircuit(&text, cell).with_context(|| format!("in {}", netlist.display()))?;
    match &bench.ports {
        Some(ports) if *ports == subcircuit.ports => Ok(subcircuit),
        Some(ports) => bail!(
            "testbench {} is written for ports {}, and {cell} in {} has {}",
            testbench.display(),
            ports.join(" "),
            netlist.display(),
            subcircuit.ports.join(" ")
        ),
        None => bail!("testbench {} declares no ports", testbench.display()),
    }
}

/// Runs the testbench on one subcircuit in its own folder, in one ngspice process.
pub(crate) fn run_subcircuit(
    corner: &Corner,
    thresholds: &Thresholds,
    subcircuit: &scan::Subcircuit,
    bench: &Testbench,
    stimuli: &[Stimulus],
    run_dir: &Path,
    name: &str,
) -> Result<Vec<Measured>> {
    std::fs::create_dir_all(run_dir).with_context(|| format!("cannot make run folder {}", run_dir.display()))?;
    std::fs::write(run_dir.join("cell.sp"), &subcircuit.text)?;
    let models = model_library()?;
    let models = models.to_str().context("the model library path is not valid UTF-8")?;
    let setup = format!(".lib \"{models}\" {}\n.include \"cell.sp\"\n", corner.process);
    measure(corner, thresholds, &setup, bench, stimuli, run_dir, name)
}

pub fn judge(corner: &str, cell: &str, rows: Vec<Row>) -> ThreeStateReport {
    let mut worst = None;
    let mut worst_ratio = f64::NAN;
    for (index, row) in rows.iter().enumerate() {
        let ratio = row.error_ns().abs() / row.allowed_ns();
        if ratio.is_nan() {
            worst = Some(index);
            worst_ratio = f64::NAN;
            break;
        }
        if worst.is_none() || ratio > worst_ratio {
            worst = Some(index);
            worst_ratio = ratio;
        }
    }
    ThreeStateReport {
        corner: corner.to_string(),
        cell: cell.to_string(),
        rows,
        worst,
        worst_ratio,
        disable_groups: 0,
        when_groups: 0,
    }
}

impl ThreeStateReport {
    pub fn passed(&self) -> bool {
        !self.rows.is_empty() && self.worst_ratio <= 1.0
    }

    pub fn worst_row(&self) -> Option<&Row> {
        self.worst.map(|index| &self.rows[index])
    }

    pub fn describe_worst(&self) -> String {
        let verdict = if self.passed() { "pass" } else { "fail" };
        match self.worst_row() {
            Some(_) => format!("worst {} ({verdict})", self.worst_figure()),
            None => format!("no point was compared ({verdict})"),
        }
    }

    /// The worst row as arc, table, point and error against its bound.
    pub fn worst_figure(&self) -> String {
        match self.worst_row() {
            Some(row) => format!(
                "{} {} at {:.5} ns, {:.6} pF: {:+.2}% ({:+.2} ps, allowed {:.2} ps) against {}% or {} ps",
                row.point.arc,
                row.point.table,
                row.point.slew_ns,
                row.point.index_pf,
                row.error_pct(),
                row.error_ns() * 1e3,
                row.allowed_ns() * 1e3,
                BOUND_PCT,
                BOUND_NS * 1e3
            ),
            None => "no point was compared".to_string(),
        }
    }

    pub fn table(&self) -> String {
        let mut out = String::from(
            "| corner | arc | table | point | slew (ns) | index (pF) | external load (pF) | library (ns) | ngspice (ns) | error (%) | error (ps) |\n|---|---|---|---|---|---|---|---|---|---|---|\n",
        );
        for row in &self.rows {
            let point = &row.point;
            let _ = writeln!(
                out,
                "| {} | {} | {} | {} | {:.5} | {:.6} | {:.6} | {:.5} | {:.5} | {:+.2} | {:+.2} |",
                self.corner,
                point.arc,
                point.table,
                point.place,
                point.slew_ns,
                point.index_pf,
                point.external_pf,
                point.library_ns,
                row.spice_ns,
                row.error_pct(),
                row.error_ns() * 1e3
            );
        }
        for row in self.rows.iter().filter(|row| !(row.error_ns().abs() <= row.allowed_ns())) {
            let _ = writeln!(
                out,
                "miss: {} {} {} {} at {:.5} ns, {:.6} pF: {:+.2}%",
                self.cell,
                row.point.arc,
                row.point.table,
                row.point.place,
                row.point.slew_ns,
                row.point.index_pf,
                row.error_pct()
            );
        }
        let _ = writeln!(out, "\n{} at {}: {}.", self.cell, self.corner, self.describe_worst());
        if self.disable_groups > 0 {
            let _ = writeln!(out, "{} three_state_disable groups read and not simulated here; scaledlib check disable judges them.", self.disable_groups);
        }
        if self.when_groups > 0 {
            let _ = writeln!(
                out,
                "{} timing groups with when read and not simulated here; the groups without when are judged, and scaledlib check fixed-points judges each side state's own group.",
                self.when_groups
            );
        }
        out
    }
}

/// Reads the header, the three-state output's capacitance and its delay and slew tables.
pub fn read_library(text: &str, corner: &Corner, cell: &str) -> Result<CellTables> {
    let text = scan::strip_comments(text)?;
    let library = scan::library(&text)?;
    let top = scan::level(library.body)?;
    scan::check_corner(&top, corner)?;
    let thresholds = read_header(&top)?;
    let cell_level = scan::one_cell(&top, cell)?;

    // the three-state output
    let mut outputs = Vec::new();
    for group in cell_level.groups.iter().filter(|group| group.kind == "pin") {
        let pin_level = scan::level(group.body)?;
        if pin_level.attributes.iter().any(|(name, _)| *name == "three_state") {
            outputs.push((group, pin_level));
        }
    }
    let [(pin_group, pin_level)] = outputs.as_slice() else {
        bail!("cell {cell} has {} three-state pins, and the check reads exactly one", outputs.len());
    };
    let [output] = pin_group.args.as_slice() else {
        bail!("cell {cell} has a pin group with {} names", pin_group.args.len());
    };
    let place = format!("pin {output} of {cell}");
    let rise_capacitance_pf = capacitance(pin_level, "rise_capacitance", &place)?;
    let fall_capacitance_pf = capacitance(pin_level, "fall_capacitance", &place)?;

    // its arcs
    let mut tables = Vec::new();
    let mut arcs: Vec<String> = Vec::new();
    let mut disable_groups = 0;
    let mut defaults: Vec<String> = Vec::new();
    let mut conditional: Vec<String> = Vec::new();
    for timing in pin_level.groups.iter().filter(|group| group.kind == "timing") {
        let timing_level = scan::level(timing.body)?;
        let related_pin = scan::single(&timing_level.attributes, "related_pin", &format!("a timing group of {place}"))?
            .trim_matches('"')
            .trim();
        if related_pin.is_empty() || related_pin.contains(char::is_whitespace) {
            bail!("a timing group of {place} has related_pin '{related_pin}', and the check reads one pin");
        }
        let types: Vec<&str> = timing_level
            .attributes
            .iter()
            .filter(|(name, _)| *name == "timing_type")
            .map(|(_, value)| value.trim_matches('"').trim())
            .collect();
        let timing_type = match types.as_slice() {
            [] => "combinational",
            [kind] => kind,
            _ => bail!("a timing group of {place} has {} timing types", types.len()),
        };
        let arc = format!("{related_pin} to {output} {timing_type}");
        let whens: Vec<&str> = timing_level.attributes.iter().filter(|(name, _)| *name == "when").map(|(_, value)| *value).collect();
        match whens.as_slice() {
            [] => defaults.push(arc.clone()),
            [_] => {
                conditional.push(arc);
                continue;
            }
            _ => bail!("a timing group of {arc} of {cell} has {} when attributes", whens.len()),
        }
        // disable arcs load no capacitor, and `scaledlib check disable` simulates them
        if timing_type == "three_state_disable" {
            disable_groups += 1;
            continue;
        }
        if !TIMING_TYPES.contains(&timing_type) {
            bail!("{arc} of {cell} is a kind of arc that the three-state check does not judge");
        }
        if arcs.contains(&arc) {
            bail!("{cell} has two timing groups for {arc}");
        }
        for (name, edge) in TABLES {
            let found: Vec<_> = timing_level.groups.iter().filter(|group| group.kind == name).collect();
            let [group] = found.as_slice() else {
                bail!("{arc} of {cell} has {} {name} tables, not one", found.len());
            };
            let [template] = group.args.as_slice() else {
                bail!("{name} of {arc} of {cell} names {} templates, not one", group.args.len());
            };
            check_template(&top, template).with_context(|| format!("{name} of {arc} of {cell}"))?;
            let table = scan::table(group.body).with_context(|| format!("{name} of {arc} of {cell}"))?;
            tables.push(LibraryTable {
                related_pin: related_pin.to_string(),
                timing_type: timing_type.to_string(),
                name: name.to_string(),
                edge,
                table,
            });
        }
        arcs.push(arc);
    }
    if let Some(arc) = conditional.iter().find(|arc| !defaults.contains(arc)) {
        bail!("{arc} of {cell} has groups with when and none without");
    }
    if tables.is_empty() {
        bail!("{place} has no timing group");
    }
    Ok(CellTables {
        thresholds,
        output: output.clone(),
        rise_capacitance_pf,
        fall_capacitance_pf,
        tables,
        disable_groups,
        when_groups: conditional.len(),
    })
}

fn read_header(top: &scan::Level) -> Result<Thresholds> {
    scan::check_time_unit(top)?;
    scan::check_load_unit(top)?;
    let derate = scan::number(
        scan::single(&top.attributes, "slew_derate_from_library", "the library")?,
        "slew_derate_from_library",
    )?;
    if derate != 1.0 {
        bail!("the slew derate is {derate}, and only 1 is read");
    }

    let percent = |name: String| -> Result<f64> {
        let value = scan::number(scan::single(&top.attributes, &name, "the library")?, &name)?;
        if !(value > 0.0 && value < 100.0) {
            bail!("{name} is {value}, not a share of VDD in percent");
        }
        Ok(value)
    };
    let edge = |edge: &str| -> Result<EdgeThresholds> {
        let thresholds = EdgeThresholds {
            input_pct: percent(format!("input_threshold_pct_{edge}"))?,
            output_pct: percent(format!("output_threshold_pct_{edge}"))?,
            slew_lower_pct: percent(format!("slew_lower_threshold_pct_{edge}"))?,
            slew_upper_pct: percent(format!("slew_upper_threshold_pct_{edge}"))?,
        };
        if thresholds.slew_lower_pct >= thresholds.slew_upper_pct {
            bail!("the {edge} slew thresholds {} and {} are not in order", thresholds.slew_lower_pct, thresholds.slew_upper_pct);
        }
        Ok(thresholds)
    };
    Ok(Thresholds {
        rise: edge("rise")?,
        fall: edge("fall")?,
    })
}

fn check_template(top: &scan::Level, name: &str) -> Result<()> {
    let found: Vec<_> = top
        .groups
        .iter()
        .filter(|group| group.kind == "lu_table_template" && group.args == [name])
        .collect();
    let [template] = found.as_slice() else {
        bail!("the library holds template {name} {} times", found.len());
    };
    let level = scan::level(template.body)?;
    let place = format!("template {name}");
    let first = scan::single(&level.attributes, "variable_1", &place)?.trim_matches('"').trim();
    let second = scan::single(&level.attributes, "variable_2", &place)?.trim_matches('"').trim();
    if (first, second) != ("input_net_transition", "total_output_net_capacitance") {
        bail!("{place} has axes {first} and {second}, and the check reads input_net_transition by total_output_net_capacitance");
    }
    Ok(())
}

fn capacitance(pin: &scan::Level, name: &str, place: &str) -> Result<f64> {
    let value = scan::number(scan::single(&pin.attributes, name, place)?, name)?;
    if !(value > 0.0) {
        bail!("{name} of {place} is {value}, not positive");
    }
    Ok(value)
}

/// A grid point, and the middle of an inner interval on both axes, as (slew, index).
pub fn table_points(table: &Table) -> Result<[(f64, f64); 3]> {
    for axis in [&table.index_1, &table.index_2] {
        if axis.len() < 4 {
            bail!("an axis of {} points has no inner interval apart from its first and last", axis.len());
        }
    }
    let grid = |axis: &[f64]| axis[axis.len() / 2 - 1];
    let between = |axis: &[f64]| {
        let start = (axis.len() - 1) / 2;
        (axis[start] + axis[start + 1]) / 2.0
    };
    let last = |axis: &[f64]| axis[axis.len() - 1];
    Ok([
        (grid(&table.index_1), grid(&table.index_2)),
        (between(&table.index_1), between(&table.index_2)),
        (grid(&table.index_1), last(&table.index_2)),
    ])
}

/// Three points of every table, each with its bench and the external load that the index leaves.
pub fn plan(library: &CellTables, testbench: &Testbench) -> Result<Vec<Point>> {
    let mut used = vec![false; testbench.benches.len()];
    let mut points = Vec::new();
    for table in &library.tables {
        let arc = format!("{} to {} {}", table.related_pin, library.output, table.timing_type);
        let matching: Vec<usize> = testbench
            .benches
            .iter()
            .enumerate()
            .filter(|(_, bench)| {
                bench.related_pin == table.related_pin
                    && bench.output == library.output
                    && bench.timing_type == table.timing_type
                    && bench.output_edge == table.edge
            })
            .map(|(index, _)| index)
            .collect();
        let [bench] = matching.as_slice() else {
            bail!("the testbench has {} benches for {arc} with a {} output, not one", matching.len(), table.edge.word());
        };
        used[*bench] = true;

        // the index is the whole net, so the output's own capacitance of this edge comes off
        let own_pf = library.capacitance_pf(table.edge);
        let partner = |prefix: &str| {
            library.tables.iter().find(|other| {
                other.related_pin == table.related_pin && other.timing_type == table.timing_type && other.edge == table.edge && other.name.starts_with(prefix)
            })
        };
        let (delay, transition) = (partner("cell_"), partner(match table.edge { Edge::Rise => "rise_", Edge::Fall => "fall_" }));
        for ((slew_ns, index_pf), place) in table_points(&table.table)?.into_iter().zip(["grid", "between", "largest load"]) {
            let external_pf = index_pf - own_pf;
            if external_pf < 0.0 {
                bail!(
                    "{} of {arc} has index {index_pf} pF below the output's own {own_pf} pF",
                    table.name
                );
            }
            points.push(Point {
                arc: arc.clone(),
                table: table.name.clone(),
                place: place.to_string(),
                slew_ns,
                index_pf,
                external_pf,
                library_ns: table.table.interpolate(slew_ns, index_pf),
                stimulus: match (delay, transition) {
                    (Some(delay), Some(transition)) => Stimulus::loaded(*bench, slew_ns, external_pf)
                        .expecting(delay.table.interpolate(slew_ns, index_pf), transition.table.interpolate(slew_ns, index_pf)),
                    _ => Stimulus::loaded(*bench, slew_ns, external_pf),
                },
            });
        }
    }
    if let Some(unused) = used.iter().position(|used| !used) {
        bail!("the library has no table for bench {} of the testbench", testbench.benches[unused].name);
    }
    Ok(points)
}

pub fn read_testbench(text: &str) -> Result<Testbench> {
    let mut ports = None;
    let mut benches: Vec<Bench> = Vec::new();
    for line in text.lines() {
        if let Some(first) = line.split_whitespace().next()
            && DECK_LINES.contains(&first.to_ascii_lowercase().as_str())
        {
            bail!("the testbench has its own {first} line, and the check writes those");
        }
        let Some(rest) = line.strip_prefix("*@") else {
            continue;
        };
        let words: Vec<&str> = rest.split_whitespace().collect();
        match words.as_slice() {
            ["ports", names @ ..] if !names.is_empty() => {
                if ports.is_some() {
                    bail!("the testbench declares its ports twice");
                }
                ports = Some(names.iter().map(|name| name.to_string()).collect());
            }
            ["bench", name, related_pin, output, timing_type, input_edge, output_edge] => {
                if !name.chars().all(|character| character.is_ascii_lowercase() || character.is_ascii_digit() || character == '_') {
                    bail!("bench name '{name}' must be lower case letters, digits and underscores");
                }
                if benches.iter().any(|bench| bench.name == *name) {
                    bail!("the testbench declares bench {name} twice");
                }
                benches.push(Bench {
                    name: name.to_string(),
                    related_pin: related_pin.to_string(),
                    output: output.to_string(),
                    timing_type: timing_type.to_string(),
                    input_edge: Edge::parse(input_edge)?,
                    output_edge: Edge::parse(output_edge)?,
                });
            }
            _ => bail!("garbled testbench declaration '{}'", line.trim()),
        }
    }
    if benches.is_empty() {
        bail!("the testbench declares no bench");
    }
    for bench in &benches {
        for element in [format!("v{}", bench.name), format!("c{}", bench.name)] {
            let present = text
                .lines()
                .any(|line| line.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(&element)));
            if !present {
                bail!("bench {} has no element {element}", bench.name);
            }
        }
    }
    Ok(Testbench {
        ports,
        benches,
        text: text.to_string(),
    })
}

/// Runs every stimulus in one ngspice process and measures delay and transition at the
/// library's thresholds. `setup` holds the lines that the circuit needs ahead of the testbench.
pub fn measure(
    corner: &Corner,
    thresholds: &Thresholds,
    setup: &str,
    testbench: &Testbench,
    stimuli: &[Stimulus],
    dir: &Path,
    name: &str,
) -> Result<Vec<Measured>> {
    if stimuli.is_empty() {
        bail!("no point to simulate");
    }
    let deck = deck(corner, thresholds, setup, testbench, stimuli, name)?;
    let run = run_deck(dir, name, &deck)?;
    let names = ["delay", "transition", "start_level", "end_level"];
    let points = run.points(&names)?;
    if points.len() != stimuli.len() {
        bail!("expected {} points in {}, found {}", stimuli.len(), run.deck.display(), points.len());
    }

    let vdd = corner.vdd;
    let mut measured = Vec::with_capacity(stimuli.len());
    for (index, ((label, values), stimulus)) in points.iter().zip(stimuli).enumerate() {
        if *label != index.to_string() {
            bail!("point {label} printed in place of point {index} in {}", run.deck.display());
        }
        let [delay, transition, start, end] = values.as_slice() else {
            bail!("expected {} measures in {}", names.len(), run.deck.display());
        };
        let bench = &testbench.benches[stimulus.bench];

        // the output must go from one rail to the other, so the crossings belong to this edge
        let (from, to) = match bench.output_edge {
            Edge::Rise => (0.0, vdd),
            Edge::Fall => (vdd, 0.0),
        };
        if (start - from).abs() > RAIL_SHARE * vdd || (end - to).abs() > RAIL_SHARE * vdd {
            bail!(
                "bench {} at point {index} goes from {start} V to {end} V, not from {from} V to {to} V, in {}",
                bench.name,
                run.deck.display()
            );
        }
        if !(*transition > 0.0) {
            bail!("bench {} at point {index} has transition {transition} s in {}", bench.name, run.deck.display());
        }
        measured.push(Measured {
            delay_ns: delay * 1e9,
            transition_ns: transition * 1e9,
        });
    }
    Ok(measured)
}

fn deck(corner: &Corner, thresholds: &Thresholds, setup: &str, testbench: &Testbench, stimuli: &[Stimulus], title: &str) -> Result<String> {
    let vdd = corner.vdd;
    let level = |pct: f64| vdd * pct / 100.0;
    let mut deck = String::new();
    writeln!(deck, "* {title} three-state testbench at {}", corner.name)?;
    deck.push_str(setup);
    writeln!(deck, ".param vdd={vdd}")?;
    writeln!(deck, ".temp {}", corner.temp)?;
    writeln!(deck, ".option method=gear")?;
    writeln!(deck)?;
    deck.push_str(&testbench.text);
    if !testbench.text.ends_with('\n') {
        deck.push('\n');
    }
    writeln!(deck)?;

    writeln!(deck, ".control")?;
    for (index, stimulus) in stimuli.iter().enumerate() {
        let bench = testbench
            .benches
            .get(stimulus.bench)
            .with_context(|| format!("point {index} names bench {}, and the testbench has {}", stimulus.bench, testbench.benches.len()))?;
        if !(stimulus.slew_ns > 0.0 && stimulus.load_pf >= 0.0 && stimulus.load_pf.is_finite()) {
            bail!("point {index} has slew {} ns and load {} pF", stimulus.slew_ns, stimulus.load_pf);
        }
        let name = &bench.name;
        let input = thresholds.of(bench.input_edge);
        let output = thresholds.of(bench.output_edge);
        let out = bench.output_edge.word();

        // a full-swing ramp whose slew between the slew thresholds is the table's
        let ramp_ns = stimulus.slew_ns * 100.0 / (input.slew_upper_pct - input.slew_lower_pct);
        let (rest, target) = match bench.input_edge {
            Edge::Rise => (0.0, vdd),
            Edge::Fall => (vdd, 0.0),
        };
        let end_ns = START_NS + ramp_ns;
        if !(stimulus.window_ns >= WINDOW_NS) {
            bail!("point {index} has a settle window of {} ns", stimulus.window_ns);
        }
        let stop_ns = end_ns + stimulus.window_ns;
        let (first, second) = match bench.output_edge {
            Edge::Rise => (output.slew_lower_pct, output.slew_upper_pct),
            Edge::Fall => (output.slew_upper_pct, output.slew_lower_pct),
        };

        writeln!(deck, "* point {index}: bench {name}, slew {:.6} ns, load {:.6} pF", stimulus.slew_ns, stimulus.load_pf)?;
        writeln!(deck, "alter @v{name}[pwl] = [ 0 {rest} {START_NS}n {rest} {end_ns:.9}n {target} ]")?;
        writeln!(deck, "alter c{name} = {:e}", stimulus.load_pf * 1e-12)?;
        writeln!(deck, "tran 1p {stop_ns:.9}n 0 1p")?;
        writeln!(
            deck,
            "meas tran delay trig v({name}_in) val={:.6} {}=1 targ v({name}_out) val={:.6} {out}=1",
            level(input.input_pct),
            bench.input_edge.word(),
            level(output.output_pct)
        )?;
        writeln!(
            deck,
            "meas tran transition trig v({name}_out) val={:.6} {out}=1 targ v({name}_out) val={:.6} {out}=1",
            level(first),
            level(second)
        )?;
        writeln!(deck, "meas tran start_level find v({name}_out) at={START_NS}n")?;
        writeln!(deck, "meas tran end_level find v({name}_out) at={:.9}n", stop_ns - 0.001)?;
        writeln!(deck, "echo point {index}")?;
        writeln!(deck, "destroy all")?;
        writeln!(deck, "alter @v{name}[pwl] = [ 0 {rest} 1n {rest} ]")?;
    }
    writeln!(deck, ".endc")?;
    writeln!(deck, ".end")?;
    Ok(deck)
}

#[derive(clap::Args, Debug)]
pub struct Args {
    #[command(flatten)]
    pub target: Target,
    /// folder of the hand-written testbenches, one CELL.sp per cell
    #[arg(long, default_value = "tests/cases/threestate")]
    pub testbenches: PathBuf,
    #[command(flatten)]
    pub aged: AgedNetlists,
}

pub fn run(args: Args) -> Result<()> {
    let config = args.target.setup.load()?;
    let judging = args.target.start(Kind::ThreeState, &config)?;
    let corner = judging.corner;
    args.aged.check(corner)?;
    let lib = args.target.lib.display().to_string();
    let mut tally = Tally::default();
    for cell in &judging.cells {
        let testbench = args.testbenches.join(format!("{cell}.sp"));
        let judged = args.aged.subcircuit(corner, cell, &args.target.setup.build).and_then(|netlist| {
            let dir = args.target.run_dir(Kind::ThreeState, &corner.name, cell);
            let report = three_state_of_text(corner, &judging.library.text, &lib, cell, &testbench, netlist.as_deref(), &dir)?;
            let circuit = netlist.map_or("the kit's subcircuit".to_string(), |path| path.display().to_string());
            Ok((report, circuit))
        });
        match judged {
            Ok((report, circuit)) => {
                let section = format!("Testbench {}, simulated on {circuit}.\n\n{}", testbench.display(), report.table());
                tally.judged(cell, report.worst_ratio, report.worst_figure(), report.passed(), &section);
            }
            Err(error) => tally.not_judged(cell, &error),
        }
    }
    let method = format!(
        "Each delay and slew table of each three-state output is simulated with the cell's hand-written testbench at one grid point, one point between grid points and the grid slew at the largest load, within {BOUND_PCT}% or {} ps.",
        BOUND_NS * 1e3
    );
    tally.finish(&judging, method, args.target.report.as_deref())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn deck_ramp_and_thresholds() {
        let corner = Corner {
            name: "tt_025C_1v80".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
            ageing: None,
        };
        let edge = EdgeThresholds {
            input_pct: 50.0,
            output_pct: 50.0,
            slew_lower_pct: 20.0,
            slew_upper_pct: 80.0,
        };
        let thresholds = Thresholds {
            rise: edge.clone(),
            fall: edge,
        };
        let testbench = read_testbench("*@ bench en TE_B Z three_state_enable fall rise\nven en_in 0 pwl(0 {vdd} 1n {vdd})\ncen en_out 0 1f\n").unwrap();
        let stimuli = [Stimulus::loaded(0, 0.3, 0.002)];
        let deck = deck(&corner, &thresholds, "", &testbench, &stimuli, "einvn_1").unwrap();
        assert!(deck.contains("alter @ven[pwl] = [ 0 1.8 0.1n 1.8 0.600000000n 0 ]"), "{deck}");
        assert!(deck.contains("alter cen = 2e-15"), "{deck}");
        assert!(deck.contains("trig v(en_in) val=0.900000 fall=1 targ v(en_out) val=0.900000 rise=1"), "{deck}");
        assert!(deck.contains("trig v(en_out) val=0.360000 rise=1 targ v(en_out) val=1.440000 rise=1"), "{deck}");
    }
}
