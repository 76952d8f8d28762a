use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail};

use super::reports::{self, Judged, Kind, Outcome, Stamp, read_library, sha256_hex};
use super::scan::{self, Subcircuit};
use super::{AgeingSource, Setup, aged_subcircuit, check_library_ageing};
use crate::ageing::AgeingTable;
use crate::config::{Corner, kit_spice, model_library, shown_path};
use crate::sim::runner::{RunLog, run_deck};

const SCRIPT: &str = include_str!("../../sta/path.tcl");
pub const BOUND_PCT: f64 = 10.0;

const PATH: (&str, &str, &str) = (
    "path_mux2i",
    include_str!("../../tests/cases/paths/path_mux2i.v"),
    include_str!("../../tests/cases/paths/path_mux2i.sdc"),
);

// each input edge gets this long to settle before the next one
const WINDOW_NS: f64 = 5.0;

#[derive(Clone, Debug)]
pub struct PathRow {
    pub input_edge: String,
    pub output_edge: String,
    pub sta_ns: f64,
    pub spice_ns: f64,
    pub error_pct: f64,
}

pub struct PathReport {
    pub corner: String,
    pub path: PathCase,
    /// each cell with the file its subcircuit was read from
    pub subcircuits: Vec<(String, String)>,
    pub rows: Vec<PathRow>,
    pub worst_pct: f64,
    pub bound_pct: f64,
}

/// Arrival at the path output for each input edge, in ns, and whether the output moves against the input.
#[derive(Debug, PartialEq)]
pub struct Arrivals {
    pub rise_ns: f64,
    pub fall_ns: f64,
    pub inverting: bool,
}

/// What the constraints set: the ramp on the input, the load on the output and the tied inputs.
#[derive(Clone, Debug, PartialEq)]
pub struct Stimulus {
    pub input: String,
    pub output: String,
    pub slew_ns: f64,
    pub load_pf: f64,
    pub constants: Vec<(String, bool)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub pins: Vec<(String, String)>,
}

/// A flat structural Verilog module of cell instances with named connections.
#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub module: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
}

/// One cell on the path, entered at one pin and left at another, with its other pins tied.
#[derive(Clone, Debug, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub input_pin: String,
    pub input_net: String,
    pub output_pin: String,
    pub output_net: String,
    pub tied: Vec<Tie>,
}

impl Stage {
    /// The tied pins as the reports list them: A0 (side) at 0, S (select) at 1.
    pub fn tied_text(&self) -> String {
        let tied: Vec<String> = self.tied.iter().map(|tie| format!("{} ({}) at {}", tie.pin, tie.net, u8::from(tie.high))).collect();
        if tied.is_empty() { "none".to_string() } else { tied.join(", ") }
    }
}

/// A pin held at a level by a port under case analysis.
#[derive(Clone, Debug, PartialEq)]
pub struct Tie {
    pub pin: String,
    pub net: String,
    pub high: bool,
}

/// A netlist and its constraints from tests/cases/paths, with the chain of stages they form.
#[derive(Clone, Debug, PartialEq)]
pub struct PathCase {
    pub name: String,
    pub verilog: String,
    pub constraints: String,
    pub netlist: Netlist,
    pub stimulus: Stimulus,
    pub stages: Vec<Stage>,
}

impl PathCase {
    pub fn new(name: &str, verilog: &str, constraints: &str) -> Result<PathCase> {
        let netlist = parse_netlist(verilog).with_context(|| format!("in {name}.v"))?;
        let stimulus = parse_constraints(constraints).with_context(|| format!("in {name}.sdc"))?;
        let stages = trace(&netlist, &stimulus).with_context(|| format!("in {name}.v and {name}.sdc"))?;
        Ok(PathCase {
            name: name.to_string(),
            verilog: verilog.to_string(),
            constraints: constraints.to_string(),
            netlist,
            stimulus,
            stages,
        })
    }

    /// The cells of the path, each once, in path order.
    pub fn cells(&self) -> Vec<&str> {
        let mut cells: Vec<&str> = Vec::new();
        for stage in &self.stages {
            if !cells.contains(&stage.cell.as_str()) {
                cells.push(&stage.cell);
            }
        }
        cells
    }

    /// The nets whose wire capacitance OpenSTA must report as none.
    pub fn nets(&self) -> Vec<&str> {
        self.stages.iter().map(|stage| stage.output_net.as_str()).collect()
    }

    /// The pins OpenSTA must time through, from the input port to the output port.
    pub fn pins(&self) -> Vec<String> {
        let mut pins = vec![self.stimulus.input.clone()];
        for stage in &self.stages {
            pins.push(format!("{}/{}", stage.instance, stage.input_pin));
            pins.push(format!("{}/{}", stage.instance, stage.output_pin));
        }
        pins.push(self.stimulus.output.clone());
        pins
    }
}

/// The path timed at every corner: five stages through mux2i_1, ending in ebufn_8.
pub fn path_case() -> Result<PathCase> {
    let (name, verilog, constraints) = PATH;
    PathCase::new(name, verilog, constraints)
}

/// Where an aged corner's subcircuits are read: every cell from `netlists` when it is given, else
/// the typed subcircuit of a cell where tests/cases/aged/CORNER/ holds one and BUILD/netlist/CORNER/ otherwise.
#[derive(Clone, Copy, Debug)]
pub struct AgedSubcircuits<'a> {
    pub netlists: Option<&'a Path>,
    pub build: &'a Path,
}

impl AgedSubcircuits<'_> {
    fn file(&self, corner: &Corner, cell: &str) -> PathBuf {
        aged_subcircuit(corner, cell, self.netlists, self.build)
    }

    fn describe(&self, corner: &Corner) -> String {
        match self.netlists {
            Some(dir) => dir.display().to_string(),
            None => format!(
                "{}/{} and {}",
                super::TYPED_AGED,
                corner.name,
                crate::characterise::aged_netlist_dir(self.build, &corner.name).display()
            ),
        }
    }
}

/// The deck of a path as ngspice runs it, with the subcircuits it includes as cells.sp.
#[derive(Clone, Debug)]
pub struct SpiceDeck {
    pub deck: String,
    pub cells: String,
    /// each cell with the file its subcircuit was read from
    pub sources: Vec<(String, String)>,
}

/// Times the path at a corner. An aged corner simulates its aged subcircuits, and a fresh one the
/// kit's. The library's nbti_ attributes must be those of the corner and `ageing`.
pub fn timed_path(corner: &Corner, lib: &Path, ageing: &AgeingTable, aged: Option<AgedSubcircuits>, run_dir: &Path) -> Result<PathReport> {
    timed_case(corner, lib, ageing, aged, path_case()?, run_dir)
}

fn check_subcircuits(corner: &Corner, aged: Option<AgedSubcircuits>) -> Result<()> {
    match (corner.is_aged(), aged) {
        (true, None) => bail!("corner {} is aged, and no folder of aged subcircuits is given", corner.name),
        (false, Some(aged)) => bail!(
            "corner {} is fresh, and takes the kit's subcircuits, not those in {}",
            corner.name,
            aged.describe(corner)
        ),
        _ => Ok(()),
    }
}

/// Builds the ngspice deck of a path without running it: the kit's subcircuits at a fresh corner,
/// the aged subcircuit of every cell at an aged one.
pub fn spice_deck(corner: &Corner, path: &PathCase, aged: Option<AgedSubcircuits>) -> Result<SpiceDeck> {
    check_subcircuits(corner, aged)?;
    let (cells, sources) = match aged {
        Some(aged) => aged_cells(corner, &aged, &path.cells())?,
        None => kit_cells(&path.cells())?,
    };
    let deck = path_deck(corner, path, &cells, &model_library()?)?;
    Ok(SpiceDeck {
        deck,
        cells: cells.iter().map(|cell| cell.text.as_str()).collect(),
        sources,
    })
}

/// Times a given path at a corner, as `timed_path` does.
pub fn timed_case(corner: &Corner, lib: &Path, ageing: &AgeingTable, aged: Option<AgedSubcircuits>, path: PathCase, run_dir: &Path) -> Result<PathReport> {
    let judged = read_library(lib)?;
    time_library(corner, lib, &judged, ageing, aged, path, run_dir)
}

/// Times a path through a library already read, whose file OpenSTA reads again.
fn time_library(
    corner: &Corner,
    lib: &Path,
    judged: &Judged,
    ageing: &AgeingTable,
    aged: Option<AgedSubcircuits>,
    path: PathCase,
    run_dir: &Path,
) -> Result<PathReport> {
    check_subcircuits(corner, aged)?;

    let text = scan::strip_comments(&judged.text)?;
    let library = scan::library(&text).with_context(|| format!("in {}", lib.display()))?;
    check_ageing(&library.args, corner).with_context(|| format!("in {}", lib.display()))?;
    let library = scan::level(library.body)?;
    scan::check_corner(&library, corner).with_context(|| format!("in {}", lib.display()))?;
    check_process(&library, corner).with_context(|| format!("in {}", lib.display()))?;
    check_library_ageing(&judged.text, &judged.file, corner, ageing)?;
    check_cells(&library, &path, lib)?;

    let spice = spice_deck(corner, &path, aged)?;
    let sta = run_sta(lib, &path, &run_dir.join("sta"))?;
    check_unchanged(lib, judged)?;
    let arrivals = run_spice(corner, &spice, &run_dir.join("spice"))?;
    let mut report = judge_path(compare(&sta, &arrivals)?, &corner.name, path);
    report.subcircuits = spice.sources;
    Ok(report)
}

/// One row per input edge: OpenSTA's arrival against ngspice's. The two must agree on the sense.
pub fn compare(sta: &Arrivals, arrivals: &Arrivals) -> Result<Vec<PathRow>> {
    if sta.inverting != arrivals.inverting {
        let sense = |inverting: bool| if inverting { "inverting" } else { "non-inverting" };
        bail!(
            "OpenSTA times the path as {} and ngspice finds it {}",
            sense(sta.inverting),
            sense(arrivals.inverting)
        );
    }

    let output_edge = |input: &str| match (input, sta.inverting) {
        ("rise", false) | ("fall", true) => "rise",
        _ => "fall",
    };
    let rows = [("rise", sta.rise_ns, arrivals.rise_ns), ("fall", sta.fall_ns, arrivals.fall_ns)]
        .into_iter()
        .map(|(edge, sta_ns, spice_ns)| PathRow {
            input_edge: edge.to_string(),
            output_edge: output_edge(edge).to_string(),
            sta_ns,
            spice_ns,
            error_pct: (sta_ns - spice_ns).abs() / spice_ns * 100.0,
        })
        .collect();
    Ok(rows)
}

/// Every cell of the path must stand in the library once.
pub(crate) fn check_cells(library: &scan::Level, path: &PathCase, lib: &Path) -> Result<()> {
    let mut lacking = Vec::new();
    for cell in path.cells() {
        let count = library.groups.iter().filter(|group| group.kind == "cell" && group.args == [cell]).count();
        match count {
            1 => {}
            0 => lacking.push(cell),
            _ => bail!("{} holds cell {cell} {count} times", lib.display()),
        }
    }
    if !lacking.is_empty() {
        bail!("the path netlist {}.v names {}, and {} holds no such cell", path.name, lacking.join(", "), lib.display());
    }
    Ok(())
}

/// The report names the bytes hashed before OpenSTA ran, so they must be the bytes it read.
pub(crate) fn check_unchanged(lib: &Path, judged: &Judged) -> Result<()> {
    let timed = std::fs::read(lib).with_context(|| format!("cannot read Liberty {}", lib.display()))?;
    if sha256_hex(&timed) != judged.sha256 {
        bail!("{} changed while OpenSTA read it", lib.display());
    }
    Ok(())
}

/// The nominal voltage and temperature leave the process open, and nom_process is 1 at every kit
/// corner, so the process is read from the name of the default operating conditions.
pub(crate) fn check_process(library: &scan::Level, corner: &Corner) -> Result<()> {
    let conditions = scan::single(&library.attributes, "default_operating_conditions", "the library")?.trim_matches('"').trim();
    let process = conditions.split('_').next().unwrap_or_default();
    if conditions != corner.kit_corner() || process != corner.process {
        bail!(
            "the library's operating conditions are {conditions}, and corner {} is {} at process {}",
            corner.name,
            corner.kit_corner(),
            corner.process
        );
    }
    Ok(())
}

/// An aged corner has its base corner's conditions, so a fresh library and an aged one are told
/// apart by the library's name, which must end in the aged corner's name.
fn check_ageing(names: &[String], corner: &Corner) -> Result<()> {
    let [name] = names else {
        bail!("the library group has {} names", names.len());
    };
    let name = name.trim_matches('"');
    if corner.is_aged() && !name.ends_with(&format!("__{}", corner.name)) {
        bail!("the library is named {name}, and an aged library of corner {} ends in __{}", corner.name, corner.name);
    }
    if !corner.is_aged() && name.contains("_nbti") {
        bail!("the library {name} is aged, and corner {} is fresh", corner.name);
    }
    Ok(())
}

pub fn judge_path(rows: Vec<PathRow>, corner: &str, path: PathCase) -> PathReport {
    let worst_pct = scan::worst(rows.iter().map(|row| row.error_pct));
    PathReport {
        corner: corner.to_string(),
        path,
        subcircuits: Vec::new(),
        rows,
        worst_pct,
        bound_pct: BOUND_PCT,
    }
}

impl PathReport {
    pub fn passed(&self) -> bool {
        !self.rows.is_empty() && self.worst_pct <= self.bound_pct
    }

    /// A figure that is not a number, or no figure, fails rather than misses.
    pub fn outcome(&self) -> Outcome {
        if self.passed() {
            Outcome::Pass
        } else if self.rows.is_empty() || self.worst_pct.is_nan() {
            Outcome::Fail
        } else {
            Outcome::Miss
        }
    }

    /// The result line's text: the worst error and its input edge.
    pub fn result(&self) -> String {
        let worst = self.rows.iter().find(|row| row.error_pct.is_nan() || row.error_pct == self.worst_pct);
        match worst {
            Some(row) if !row.error_pct.is_nan() => {
                format!("worst {:.2}% on the {} input edge, against a bound of {}%", row.error_pct, row.input_edge, self.bound_pct)
            }
            Some(row) => format!("the {} input edge gives no error", row.input_edge),
            None => "no edge was timed".to_string(),
        }
    }

    /// The report as written, stamped with the library timed and the path's cells.
    pub fn stamp<'a>(&'a self, library: &'a Judged, cells: &'a [String], aged: bool) -> Stamp<'a> {
        Stamp {
            kind: Kind::TimedPath,
            corner: &self.corner,
            library,
            cells,
            outcome: self.outcome(),
            result: self.result(),
            method: self.method(aged),
            body: self.table(),
        }
    }

    /// What the report compares, for its generator line.
    pub fn method(&self, aged: bool) -> String {
        let cells: Vec<&str> = self.path.stages.iter().map(|stage| stage.cell.trim_start_matches("sky130_fd_sc_hd__")).collect();
        let stimulus = &self.path.stimulus;
        let subcircuits = if aged { "the aged subcircuits listed below" } else { "the kit's subcircuits" };
        format!(
            "The path {} through {} is timed in OpenSTA with the library and simulated in ngspice on {subcircuits}, with a {} ns input transition and a {} pF load. The arrival at {} for each input edge must be within {}% of ngspice's.",
            self.path.name,
            cells.join(", "),
            stimulus.slew_ns,
            stimulus.load_pf,
            stimulus.output,
            self.bound_pct
        )
    }

    pub fn table(&self) -> String {
        let mut out = String::from("| stage | cell | input | output | tied |\n|---|---|---|---|---|\n");
        for stage in &self.path.stages {
            let _ = writeln!(
                out,
                "| {} | {} | {} ({}) | {} ({}) | {} |",
                stage.instance,
                stage.cell,
                stage.input_pin,
                stage.input_net,
                stage.output_pin,
                stage.output_net,
                stage.tied_text()
            );
        }
        let stimulus = &self.path.stimulus;
        let _ = writeln!(
            out,
            "\nInput transition {} ns on {}, external load {} pF on {}.\n",
            stimulus.slew_ns, stimulus.input, stimulus.load_pf, stimulus.output
        );
        if !self.subcircuits.is_empty() {
            out.push_str("| cell | subcircuit simulated |\n|---|---|\n");
            for (cell, source) in &self.subcircuits {
                let _ = writeln!(out, "| {cell} | {source} |");
            }
            out.push('\n');
        }

        out.push_str("| corner | input edge | output edge | OpenSTA (ns) | ngspice (ns) | error (%) | result |\n|---|---|---|---|---|---|---|\n");
        for row in &self.rows {
            let result = if row.error_pct <= self.bound_pct { "pass" } else { "miss" };
            let _ = writeln!(
                out,
                "| {} | {} | {} | {:.4} | {:.4} | {:.2} | {result} |",
                self.corner, row.input_edge, row.output_edge, row.sta_ns, row.spice_ns, row.error_pct
            );
        }
        let verdict = if self.passed() { "pass" } else { "fail" };
        let _ = writeln!(
            out,
            "\nWorst error {:.2}% against a bound of {}% ({verdict}).",
            self.worst_pct, self.bound_pct
        );
        out
    }
}

/// Reads every line of the path constraints. A line the ngspice side would not follow fails.
pub fn parse_constraints(text: &str) -> Result<Stimulus> {
    let mut slews = Vec::new();
    let mut loads = Vec::new();
    let mut constants: Vec<(String, bool)> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let port = |word: &str| -> Result<String> {
            let name = word.strip_suffix(']').with_context(|| format!("line {}: '{line}' has no closing bracket", number + 1))?;
            identifier(name)
        };
        match words.as_slice() {
            ["set_input_transition", value, "[get_ports", name] => {
                slews.push((port(name)?, scan::number(value, "the input transition")?));
            }
            ["set_load", value, "[get_ports", name] => loads.push((port(name)?, scan::number(value, "the output load")?)),
            ["set_case_analysis", value, "[get_ports", name] => {
                let high = match *value {
                    "0" => false,
                    "1" => true,
                    _ => bail!("line {}: case analysis value '{value}' is not 0 or 1", number + 1),
                };
                let name = port(name)?;
                if constants.iter().any(|(known, _)| *known == name) {
                    bail!("line {}: {name} is tied twice", number + 1);
                }
                constants.push((name, high));
            }
            _ => bail!("line {}: '{line}' is not a line the ngspice reference reads", number + 1),
        }
    }

    match (slews.as_slice(), loads.as_slice()) {
        ([(input, slew_ns)], [(output, load_pf)]) if *slew_ns > 0.0 && *load_pf >= 0.0 => {
            if constants.iter().any(|(name, _)| name == input || name == output) {
                bail!("the path input {input} or output {output} is tied by case analysis");
            }
            Ok(Stimulus {
                input: input.clone(),
                output: output.clone(),
                slew_ns: *slew_ns,
                load_pf: *load_pf,
                constants,
            })
        }
        _ => bail!(
            "the path constraints must set one positive input transition and one load, and set {} and {}",
            slews.len(),
            loads.len()
        ),
    }
}

fn identifier(word: &str) -> Result<String> {
    let mut characters = word.chars();
    let first = characters.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if !first || !characters.all(|c| c.is_ascii_alphanumeric() || c == '_') || word == "vpwr" {
        bail!("'{word}' is not a plain name the path can use in Tcl and SPICE");
    }
    Ok(word.to_string())
}

fn names(text: &str) -> Result<Vec<String>> {
    text.split(',').map(|name| identifier(name.trim())).collect()
}

/// Reads the path netlist: one module of input, output and wire declarations and cell instances.
pub fn parse_netlist(text: &str) -> Result<Netlist> {
    let text: String = text
        .lines()
        .map(|line| line.split("//").next().unwrap_or_default())
        .collect::<Vec<_>>()
        .join("\n");
    let mut statements: Vec<&str> = text.split(';').map(str::trim).collect();
    if statements.pop() != Some("endmodule") {
        bail!("the netlist does not end in endmodule");
    }

    let (header, body) = statements.split_first().context("the netlist is empty")?;
    let (module, ports) = header
        .strip_prefix("module ")
        .and_then(|rest| rest.split_once('('))
        .with_context(|| format!("'{header}' is not a module header"))?;
    let module = identifier(module.trim())?;
    let ports = names(ports.trim().strip_suffix(')').with_context(|| format!("'{header}' is not a module header"))?)?;

    let mut netlist = Netlist {
        module,
        inputs: Vec::new(),
        outputs: Vec::new(),
        wires: Vec::new(),
        instances: Vec::new(),
    };
    for statement in body {
        let (first, rest) = statement.split_once(char::is_whitespace).unwrap_or((statement, ""));
        match first {
            "input" => netlist.inputs.extend(names(rest)?),
            "output" => netlist.outputs.extend(names(rest)?),
            "wire" => netlist.wires.extend(names(rest)?),
            _ => netlist.instances.push(instance(statement)?),
        }
    }

    // every name declared once, and the header lists exactly the ports
    let mut declared: Vec<&String> = netlist.inputs.iter().chain(&netlist.outputs).chain(&netlist.wires).collect();
    let mut directions: Vec<&String> = netlist.inputs.iter().chain(&netlist.outputs).collect();
    let mut listed: Vec<&String> = ports.iter().collect();
    directions.sort();
    listed.sort();
    if directions != listed {
        let declared: Vec<&str> = directions.iter().map(|name| name.as_str()).collect();
        bail!("the module header lists {} and the declared ports are {}", ports.join(", "), declared.join(", "));
    }
    declared.sort();
    if let Some(pair) = declared.windows(2).find(|pair| pair[0] == pair[1]) {
        bail!("{} is declared twice", pair[0]);
    }
    for instance in &netlist.instances {
        for (pin, net) in &instance.pins {
            if !declared.contains(&net) {
                bail!("instance {} connects {pin} to {net}, which is not declared", instance.name);
            }
        }
        if netlist.instances.iter().filter(|other| other.name == instance.name).count() > 1 {
            bail!("instance {} appears twice", instance.name);
        }
    }
    Ok(netlist)
}

fn instance(statement: &str) -> Result<Instance> {
    let garbled = || format!("'{statement}' is not a cell instance with named connections");
    let (head, connections) = statement.split_once('(').with_context(garbled)?;
    let [cell, name] = head.split_whitespace().collect::<Vec<_>>()[..] else {
        bail!(garbled());
    };
    let connections = connections.trim_end().strip_suffix(')').with_context(garbled)?;
    let mut pins: Vec<(String, String)> = Vec::new();
    for connection in connections.split(',') {
        let (pin, net) = connection
            .trim()
            .strip_prefix('.')
            .and_then(|rest| rest.split_once('('))
            .with_context(garbled)?;
        let net = net.trim().strip_suffix(')').with_context(garbled)?;
        let pin = identifier(pin.trim())?;
        if pins.iter().any(|(known, _)| *known == pin) {
            bail!("instance {name} connects {pin} twice");
        }
        pins.push((pin, identifier(net.trim())?));
    }
    Ok(Instance {
        cell: identifier(cell)?,
        name: identifier(name)?,
        pins,
    })
}

/// Follows the path from the input port to the output port. Each net must reach one pin, every instance
/// must lie on the path and a stage must have one switching pin besides its input, so the chain is the path.
fn trace(netlist: &Netlist, stimulus: &Stimulus) -> Result<Vec<Stage>> {
    if !netlist.inputs.contains(&stimulus.input) || !netlist.outputs.contains(&stimulus.output) {
        bail!("the constraints time {} to {}, which are not an input and an output of the module", stimulus.input, stimulus.output);
    }
    let level = |net: &str| stimulus.constants.iter().find(|(name, _)| name == net).map(|(_, high)| *high);
    let tied = |net: &str| level(net).is_some();
    for input in &netlist.inputs {
        if *input != stimulus.input && !tied(input) {
            bail!("input {input} is neither the path input nor tied by case analysis");
        }
    }
    for (name, _) in &stimulus.constants {
        if !netlist.inputs.contains(name) {
            bail!("case analysis ties {name}, which is not an input of the module");
        }
    }

    let mut stages: Vec<Stage> = Vec::new();
    let mut net = stimulus.input.clone();
    while net != stimulus.output {
        if stages.len() >= netlist.instances.len() {
            bail!("the path from {} loops back on itself", stimulus.input);
        }
        let loads: Vec<(&Instance, &String)> = netlist
            .instances
            .iter()
            .flat_map(|instance| instance.pins.iter().map(move |(pin, on)| (instance, pin, on)))
            .filter(|(instance, pin, on)| {
                **on == net && !stages.last().is_some_and(|last| last.instance == instance.name && last.output_pin == **pin)
            })
            .map(|(instance, pin, _)| (instance, pin))
            .collect();
        let [(instance, input_pin)] = loads.as_slice() else {
            bail!("net {net} reaches {} pins, and the path must reach exactly one", loads.len());
        };
        let outputs: Vec<&(String, String)> = instance
            .pins
            .iter()
            .filter(|(pin, on)| pin != *input_pin && !tied(on))
            .collect();
        let [(output_pin, output_net)] = outputs.as_slice() else {
            bail!("instance {} has {} switching pins besides {input_pin}, and a stage must have one output", instance.name, outputs.len());
        };
        let tied = instance
            .pins
            .iter()
            .filter_map(|(pin, on)| level(on).map(|high| Tie { pin: pin.clone(), net: on.clone(), high }))
            .collect();
        stages.push(Stage {
            instance: instance.name.clone(),
            cell: instance.cell.clone(),
            input_pin: input_pin.to_string(),
            input_net: net.clone(),
            output_pin: output_pin.clone(),
            output_net: output_net.clone(),
            tied,
        });
        net = output_net.clone();
    }

    if stages.is_empty() {
        bail!("the path from {} to {} has no stage", stimulus.input, stimulus.output);
    }
    let on_output = netlist.instances.iter().flat_map(|instance| &instance.pins).filter(|(_, on)| *on == stimulus.output).count();
    if on_output != 1 {
        bail!("the output {} reaches {} pins, and only its driver may be on it", stimulus.output, on_output);
    }
    if let Some(off) = netlist.instances.iter().find(|instance| !stages.iter().any(|stage| stage.instance == instance.name)) {
        bail!("instance {} is off the path", off.name);
    }
    Ok(stages)
}

/// Times the path in OpenSTA through sta/path.tcl, in its own run folder.
pub fn run_sta(lib: &Path, path: &PathCase, dir: &Path) -> Result<Arrivals> {
    let lib = lib
        .canonicalize()
        .with_context(|| format!("cannot find Liberty {}", lib.display()))?;
    let lib = lib.to_str().context("the Liberty path is not valid UTF-8")?;
    if lib.contains(['{', '}', '\\']) {
        bail!("the Liberty path {lib} holds a brace or backslash, which the Tcl driver can't quote");
    }
    std::fs::create_dir_all(dir).with_context(|| format!("cannot make run folder {}", dir.display()))?;
    std::fs::write(dir.join("path.tcl"), SCRIPT)?;
    let netlist = format!("{}.v", path.name);
    let constraints = format!("{}.sdc", path.name);
    std::fs::write(dir.join(&netlist), &path.verilog)?;
    std::fs::write(dir.join(&constraints), &path.constraints)?;
    let driver = format!(
        "set liberty {{{lib}}}\nset netlist {netlist}\nset constraints {constraints}\nset design {}\nset nets {{{}}}\nset from {}\nset to {}\nsource path.tcl\n",
        path.netlist.module,
        path.nets().join(" "),
        path.stimulus.input,
        path.stimulus.output
    );
    std::fs::write(dir.join("run.tcl"), driver)?;

    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-threads", "1", "-exit", "run.tcl"])
        .current_dir(dir)
        .output()
        .context("OpenSTA could not be started (is sta on PATH?)")?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(dir.join("run.log"), &text)?;
    if !output.status.success() {
        bail!("OpenSTA exited with {} in {}\n{}", output.status, dir.display(), text.trim_end());
    }
    parse_arrivals(&text, path).with_context(|| format!("OpenSTA output in {}", dir.display()))
}

/// Reads the lines of sta/path.tcl. Every line must be one of them, so an OpenSTA warning fails too,
/// and the pins timed for each edge must be the stages of the path.
pub fn parse_arrivals(text: &str, path: &PathCase) -> Result<Arrivals> {
    let nets = path.nets();
    let mut arrivals: Vec<(&str, &str, f64)> = Vec::new();
    let mut pins: Vec<(&str, &str)> = Vec::new();
    let mut wires = Vec::new();
    for line in text.lines().map(str::trim).filter(|line| !line.is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["arrival", input @ ("rise" | "fall"), output @ ("rise" | "fall"), value] => {
                arrivals.push((input, output, scan::number(value, &format!("the {input} arrival"))?));
            }
            ["pin", edge @ ("rise" | "fall"), pin] => pins.push((edge, pin)),
            ["wire", net, value] if nets.contains(net) => {
                let capacitance = scan::number(value, &format!("the wire capacitance of {net}"))?;
                if capacitance != 0.0 {
                    bail!("net {net} has {capacitance} pF of wire, and the path must have none");
                }
                wires.push(*net);
            }
            _ => bail!("unexpected line from OpenSTA: '{line}'"),
        }
    }

    for net in &nets {
        let count = wires.iter().filter(|wire| *wire == net).count();
        if count != 1 {
            bail!("OpenSTA gave the wire capacitance of {net} {count} times");
        }
    }
    let expected = path.pins();
    for edge in ["rise", "fall"] {
        let timed: Vec<&str> = pins.iter().filter(|(of, _)| *of == edge).map(|(_, pin)| *pin).collect();
        if timed != expected {
            bail!("OpenSTA timed the {edge} edge through {}, and the path is {}", timed.join(" "), expected.join(" "));
        }
    }

    let find = |edge: &str| -> Vec<(&str, f64)> {
        arrivals.iter().filter(|(input, _, _)| *input == edge).map(|(_, output, value)| (*output, *value)).collect()
    };
    match (find("rise").as_slice(), find("fall").as_slice()) {
        ([(rise_out, rise_ns)], [(fall_out, fall_ns)]) if *rise_ns > 0.0 && *fall_ns > 0.0 => {
            if rise_out == fall_out {
                bail!("OpenSTA gives a {rise_out} at the output for both input edges");
            }
            Ok(Arrivals {
                rise_ns: *rise_ns,
                fall_ns: *fall_ns,
                inverting: *rise_out == "fall",
            })
        }
        (rise, fall) => bail!(
            "OpenSTA must give one positive arrival for each input edge, and gave {} rising and {} falling",
            rise.len(),
            fall.len()
        ),
    }
}

fn kit_cells(cells: &[&str]) -> Result<(Vec<Subcircuit>, Vec<(String, String)>)> {
    let spice_path = kit_spice()?;
    let spice = std::fs::read_to_string(&spice_path).with_context(|| format!("cannot read {}", spice_path.display()))?;
    let mut found = Vec::new();
    for cell in cells {
        found.push(scan::subcircuit(&spice, cell).with_context(|| format!("in {}", spice_path.display()))?);
    }
    let sources = cells.iter().map(|cell| (cell.to_string(), shown_path(&spice_path))).collect();
    Ok((found, sources))
}

/// The aged subcircuits, each with the kit's ports.
fn aged_cells(corner: &Corner, aged: &AgedSubcircuits, cells: &[&str]) -> Result<(Vec<Subcircuit>, Vec<(String, String)>)> {
    let spice_path = kit_spice()?;
    let spice = std::fs::read_to_string(&spice_path).with_context(|| format!("cannot read {}", spice_path.display()))?;
    let mut found = Vec::new();
    let mut sources = Vec::new();
    for cell in cells {
        let path = aged.file(corner, cell);
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read aged subcircuit {}", path.display()))?;
        let subcircuit = scan::subcircuit(&text, cell).with_context(|| format!("in {}", path.display()))?;
        let kit = scan::subcircuit(&spice, cell)?;
        if subcircuit.ports != kit.ports {
            bail!("{} has ports {}, and the kit's {cell} has {}", path.display(), subcircuit.ports.join(" "), kit.ports.join(" "));
        }
        found.push(subcircuit);
        sources.push((cell.to_string(), path.display().to_string()));
    }
    Ok((found, sources))
}

/// The same path at transistor level, input 50% to output 50% for each input edge, in ns.
pub fn run_spice(corner: &Corner, spice: &SpiceDeck, dir: &Path) -> Result<Arrivals> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot make run folder {}", dir.display()))?;
    std::fs::write(dir.join("cells.sp"), &spice.cells)?;

    let run = run_deck(dir, "path", &spice.deck)?;
    spice_arrivals(corner, &run)
}

/// Reads the arrivals of a path deck's log.
pub fn spice_arrivals(corner: &Corner, run: &RunLog) -> Result<Arrivals> {
    let points = run.points(&["rise_delay", "fall_delay", "out_start", "out_middle", "out_end"])?;
    let [(_, values)] = points.as_slice() else {
        bail!("expected one point in {}, found {}", run.deck.display(), points.len());
    };
    let [rise, fall, start, middle, end] = values.as_slice() else {
        bail!("expected five measures in {}", run.deck.display());
    };

    // the output must sit at a rail before, between and after the edges, and move each time,
    // so the crossings belong to the edges measured
    let rail = |level: f64| {
        if level < 0.1 * corner.vdd {
            Some(false)
        } else if level > 0.9 * corner.vdd {
            Some(true)
        } else {
            None
        }
    };
    let (Some(start_high), Some(middle_high), Some(end_high)) = (rail(*start), rail(*middle), rail(*end)) else {
        bail!(
            "the path output sat at {start} V, {middle} V and {end} V around the edges, not at its rails, in {}",
            run.deck.display()
        );
    };
    if start_high == middle_high || end_high != start_high {
        bail!(
            "the path output went from {start} V to {middle} V to {end} V, and must change at each edge, in {}",
            run.deck.display()
        );
    }
    if !(*rise > 0.0 && *fall > 0.0) {
        bail!("the path delays {rise} s and {fall} s are not positive in {}", run.deck.display());
    }
    Ok(Arrivals {
        rise_ns: rise * 1e9,
        fall_ns: fall * 1e9,
        inverting: !middle_high,
    })
}

pub(crate) fn path_deck(corner: &Corner, path: &PathCase, cells: &[Subcircuit], models: &Path) -> Result<String> {
    let stimulus = &path.stimulus;
    let vdd = corner.vdd;
    let half = vdd / 2.0;
    let ramp = stimulus.slew_ns / 0.6;
    let rise_start = 0.5;
    let fall_start = rise_start + ramp + WINDOW_NS;
    let stop = fall_start + ramp + WINDOW_NS;
    let models = models.to_str().context("the model library path is not valid UTF-8")?;
    let (input, output) = (&stimulus.input, &stimulus.output);

    let mut deck = String::new();
    let names: Vec<&str> = path.stages.iter().map(|stage| stage.cell.trim_start_matches("sky130_fd_sc_hd__")).collect();
    writeln!(deck, "* timed path {} at {}", names.join(", "), corner.name)?;
    writeln!(deck, ".lib \"{models}\" {}", corner.process)?;
    writeln!(deck, ".include \"cells.sp\"")?;
    writeln!(deck, ".temp {}", corner.temp)?;
    writeln!(deck)?;
    writeln!(deck, "vpwr vpwr 0 {vdd}")?;
    writeln!(
        deck,
        "v{input} {input} 0 pwl(0 0 {rise_start}n 0 {}n {vdd} {fall_start}n {vdd} {}n 0)",
        rise_start + ramp,
        fall_start + ramp
    )?;

    // instances in netlist order, ports in the subcircuit's order, tied inputs on the rails
    for instance in &path.netlist.instances {
        let cell = cells
            .iter()
            .zip(path.cells())
            .find(|(_, name)| *name == instance.cell)
            .map(|(cell, _)| cell)
            .with_context(|| format!("no subcircuit of {} is loaded", instance.cell))?;
        let mut nodes = Vec::new();
        for port in &cell.ports {
            let node = match scan::is_supply(port) {
                Some(rail) => rail.to_string(),
                None => {
                    let (_, net) = instance
                        .pins
                        .iter()
                        .find(|(pin, _)| pin == port)
                        .with_context(|| format!("instance {} leaves port {port} of {} open", instance.name, instance.cell))?;
                    match stimulus.constants.iter().find(|(name, _)| name == net) {
                        Some((_, true)) => "vpwr".to_string(),
                        Some((_, false)) => "0".to_string(),
                        None => net.clone(),
                    }
                }
            };
            nodes.push(node);
        }
        if let Some((pin, _)) = instance.pins.iter().find(|(pin, _)| !cell.ports.contains(pin)) {
            bail!("instance {} connects {pin}, which {} does not have", instance.name, instance.cell);
        }
        writeln!(deck, "x{} {} {}", instance.name, nodes.join(" "), instance.cell)?;
    }
    writeln!(deck, "cload {output} 0 {}p", stimulus.load_pf)?;
    writeln!(deck)?;

    // the output edge is not assumed, so each delay takes the first crossing after its input edge
    writeln!(
        deck,
        ".measure tran rise_delay trig v({input}) val={half} rise=1 targ v({output}) val={half} td={rise_start}n cross=1"
    )?;
    writeln!(
        deck,
        ".measure tran fall_delay trig v({input}) val={half} fall=1 targ v({output}) val={half} td={fall_start}n cross=1"
    )?;
    writeln!(deck, ".measure tran out_start find v({output}) at={rise_start}n")?;
    writeln!(deck, ".measure tran out_middle find v({output}) at={fall_start}n")?;
    writeln!(deck, ".measure tran out_end find v({output}) at={}n", stop - 0.1)?;
    writeln!(deck)?;
    writeln!(deck, ".control")?;
    writeln!(deck, "tran 1p {stop}n 0 1p")?;
    writeln!(deck, "echo point path")?;
    writeln!(deck, ".endc")?;
    writeln!(deck, ".end")?;
    Ok(deck)
}

#[derive(clap::Args, Debug)]
pub struct Args {
    /// corner of the library, as configured
    #[arg(long)]
    pub corner: String,
    /// written library that OpenSTA times the path with
    #[arg(long)]
    pub lib: PathBuf,
    /// folder of aged subcircuits, one CELL.sp per cell of the path, refused at a fresh corner; default: tests/cases/aged/CORNER/ where it holds the cell, else BUILD/netlist/CORNER/
    #[arg(long)]
    pub netlists: Option<PathBuf>,
    /// markdown report to write, naming the library and its sha256, which must then be named scaledlib_hd__CORNER.lib; written on a miss too
    #[arg(long)]
    pub report: Option<PathBuf>,
    #[command(flatten)]
    pub setup: Setup,
    #[command(flatten)]
    pub ageing: AgeingSource,
}

pub fn run(args: Args) -> Result<()> {
    reports::clear(args.report.as_deref())?;
    let config = args.setup.load()?;
    let corner = config.corner(&args.corner)?;
    let library = read_library(&args.lib)?;
    if args.report.is_some() {
        library.check_corner(&corner.name)?;
    }
    let aged = (corner.is_aged() || args.netlists.is_some()).then(|| AgedSubcircuits {
        netlists: args.netlists.as_deref(),
        build: &args.setup.build,
    });
    let run_dir = args.setup.build.join("checks").join("path").join(&corner.name);
    let path = path_case()?;
    let report = time_library(corner, &args.lib, &library, &args.ageing.load()?, aged, path, &run_dir)?;

    let cells: Vec<String> = report.path.cells().into_iter().map(String::from).collect();
    reports::finish(&report.stamp(&library, &cells, corner.is_aged()), args.report.as_deref())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tt() -> Corner {
        Corner {
            name: "tt_025C_1v80".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
            ageing: None,
        }
    }

    fn ff() -> Corner {
        Corner {
            name: "ff_n40C_1v95".into(),
            process: "ff".into(),
            vdd: 1.95,
            temp: -40.0,
            ageing: None,
        }
    }

    fn subcircuit(name: &str, ports: &str) -> Subcircuit {
        Subcircuit {
            ports: ports.split_whitespace().map(String::from).collect(),
            text: format!(".subckt {name} {ports}\n.ends\n"),
        }
    }

    fn fresh_cells() -> Vec<Subcircuit> {
        vec![
            subcircuit("sky130_fd_sc_hd__einvn_1", "A TE_B VGND VNB VPB VPWR Z"),
            subcircuit("sky130_fd_sc_hd__nor3_1", "A B C VGND VNB VPB VPWR Y"),
            subcircuit("sky130_fd_sc_hd__mux2i_1", "A0 A1 S VGND VNB VPB VPWR Y"),
            subcircuit("sky130_fd_sc_hd__ebufn_8", "A TE_B VGND VNB VPB VPWR Z"),
        ]
    }

    fn fresh() -> PathCase {
        path_case().unwrap()
    }

    #[test]
    fn constraints_of_the_case() {
        let (_, _, text) = PATH;
        let constants = [("te_b", false), ("side", false), ("select", true)].map(|(name, high)| (name.to_string(), high));
        assert_eq!(
            parse_constraints(text).unwrap(),
            Stimulus {
                input: "in".into(),
                output: "out".into(),
                slew_ns: 0.1,
                load_pf: 0.02,
                constants: constants.to_vec(),
            }
        );
    }

    #[test]
    fn constraints_without_a_load_or_with_an_unread_line_fail() {
        let good = "set_input_transition 0.1 [get_ports in]\nset_load 0.01 [get_ports out]\n";
        assert!(parse_constraints(good).is_ok());
        for bad in [
            "set_input_transition 0.1 [get_ports in]\n".to_string(),
            format!("{good}set_input_transition 0.2 [get_ports in]\n"),
            format!("{good}set_load 0.02 [get_ports out]\n"),
            format!("{good}set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports in]\n"),
            format!("{good}set_case_analysis 2 [get_ports te_b]\n"),
            format!("{good}set_case_analysis 0 [get_ports te_b]\nset_case_analysis 1 [get_ports te_b]\n"),
            format!("{good}set_case_analysis 0 [get_ports in]\n"),
            good.replace("0.01", "0.01x"),
            good.replace("0.1 ", "0 "),
        ] {
            assert!(parse_constraints(&bad).is_err(), "accepted:\n{bad}");
        }
    }

    #[test]
    fn stages_follow_the_netlist() {
        let path = fresh();
        let chain: Vec<(&str, &str, &str, &str)> = path
            .stages
            .iter()
            .map(|stage| (stage.instance.as_str(), stage.cell.as_str(), stage.input_net.as_str(), stage.output_net.as_str()))
            .collect();
        assert_eq!(
            chain,
            [
                ("first", "sky130_fd_sc_hd__einvn_1", "in", "n1"),
                ("middle", "sky130_fd_sc_hd__nor3_1", "n1", "n2"),
                ("last", "sky130_fd_sc_hd__einvn_1", "n2", "n3"),
                ("mux", "sky130_fd_sc_hd__mux2i_1", "n3", "n4"),
                ("buffer", "sky130_fd_sc_hd__ebufn_8", "n4", "out"),
            ]
        );
        assert_eq!(
            path.cells(),
            ["sky130_fd_sc_hd__einvn_1", "sky130_fd_sc_hd__nor3_1", "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__ebufn_8"]
        );
        assert_eq!(path.nets(), ["n1", "n2", "n3", "n4", "out"]);
        assert_eq!(path.pins()[..3], ["in", "first/A", "first/Z"]);
        assert_eq!(path.pins()[7..9], ["mux/A1", "mux/Y"]);

        let tie = |pin: &str, net: &str, high: bool| Tie { pin: pin.into(), net: net.into(), high };
        assert_eq!(path.stages[3].tied, [tie("A0", "side", false), tie("S", "select", true)]);
        assert_eq!(path.stages[1].tied, [tie("B", "side", false), tie("C", "side", false)]);
    }

    #[test]
    fn mux_with_both_data_inputs_switching_or_an_open_select_fails() {
        let (name, verilog, constraints) = PATH;
        let both = verilog.replace(".A0(side)", ".A0(n3)");
        assert!(PathCase::new(name, &both, constraints).is_err());
        let untied = constraints.replace("set_case_analysis 1 [get_ports select]", "");
        assert!(PathCase::new(name, verilog, &untied).is_err());
    }

    #[test]
    fn netlists_off_a_chain_fail() {
        let (_, verilog, constraints) = PATH;
        assert!(PathCase::new("path", verilog, constraints).is_ok());
        let broken = [
            // a second load on n1, an instance off the path, a load on the output, an open input
            verilog.replace(".B(side)", ".B(n1)"),
            verilog.replace("endmodule", "  wire spare_out;\n  sky130_fd_sc_hd__inv_1 spare (.A(side), .Y(spare_out));\nendmodule"),
            verilog.replace(".C(side)", ".C(out)"),
            verilog.replace("input side;", "input side;\n  input free;").replace("select, out", "select, free, out"),
            verilog.replace(".Z(n1)", ".Z(n9)"),
            verilog.replace("(.A(in), .TE_B(te_b), .Z(n1))", "(.A(in) .TE_B(te_b), .Z(n1))"),
            verilog.replace("endmodule", ""),
            verilog.replace("wire n2;", "wire n2;\n  wire n1;"),
            verilog.replace("module path (in, te_b, side, select, out)", "module path (in, te_b, select, out)"),
        ];
        for text in broken {
            assert!(PathCase::new("path", &text, constraints).is_err(), "accepted:\n{text}");
        }
    }

    #[test]
    fn deck_ramp_is_full_swing_over_slew_by_0_6() {
        let (name, verilog, constraints) = PATH;
        let path = PathCase::new(name, verilog, &constraints.replace("0.1 [get_ports in]", "0.3 [get_ports in]")).unwrap();
        let deck = path_deck(&tt(), &path, &fresh_cells(), Path::new("models.spice")).unwrap();
        assert!(deck.contains("pwl(0 0 0.5n 0 1n 1.8 "), "{deck}");
        assert!(deck.contains("val=0.9 rise=1 targ v(out) val=0.9 td=0.5n cross=1"), "{deck}");
    }

    #[test]
    fn deck_holds_the_external_load_and_ties() {
        let (name, verilog, constraints) = PATH;
        let path = fresh();
        let deck = path_deck(&tt(), &path, &fresh_cells(), Path::new("models.spice")).unwrap();
        assert!(deck.starts_with("* timed path einvn_1, nor3_1, einvn_1, mux2i_1, ebufn_8 at tt_025C_1v80\n"), "{deck}");
        assert!(deck.contains("xfirst in 0 0 0 vpwr vpwr n1 sky130_fd_sc_hd__einvn_1\n"), "{deck}");
        assert!(deck.contains("xmiddle n1 0 0 0 0 vpwr vpwr n2 sky130_fd_sc_hd__nor3_1\n"), "{deck}");
        assert!(deck.contains("xmux 0 n3 vpwr 0 0 vpwr vpwr n4 sky130_fd_sc_hd__mux2i_1\n"), "{deck}");
        assert!(deck.contains("xbuffer n4 0 0 0 vpwr vpwr out sky130_fd_sc_hd__ebufn_8\n"), "{deck}");
        assert_eq!(deck.matches("cload").count(), 1);
        assert!(deck.contains("cload out 0 0.02p\n"), "{deck}");

        // a tie to 1 goes to the supply, and a cell without a connected port fails
        let high = PathCase::new(name, verilog, &constraints.replace("set_case_analysis 0 [get_ports side]", "set_case_analysis 1 [get_ports side]")).unwrap();
        let deck = path_deck(&tt(), &high, &fresh_cells(), Path::new("models.spice")).unwrap();
        assert!(deck.contains("xmiddle n1 vpwr vpwr 0 0 vpwr vpwr n2 sky130_fd_sc_hd__nor3_1\n"), "{deck}");
        let mut cells = fresh_cells();
        cells[1] = subcircuit("sky130_fd_sc_hd__nor3_1", "A B C D VGND VNB VPB VPWR Y");
        assert!(path_deck(&tt(), &path, &cells, Path::new("models.spice")).is_err());
    }

    #[test]
    fn deck_takes_process_supply_and_temperature_of_ff() {
        let ff = ff();
        let deck = path_deck(&ff, &fresh(), &fresh_cells(), Path::new("models.spice")).unwrap();
        for line in [".lib \"models.spice\" ff\n", ".temp -40\n", "vpwr vpwr 0 1.95\n", "pwl(0 0 0.5n 0 "] {
            assert!(deck.contains(line), "{line} missing from\n{deck}");
        }
        assert!(deck.contains("val=0.975 rise=1 targ v(out) val=0.975"), "{deck}");
    }

    #[test]
    fn aged_corner_takes_its_own_aged_library_only() {
        let aged = Corner {
            name: "tt_025C_1v80_nbti10y_sp50".into(),
            ageing: Some(crate::config::Ageing {
                years: 10.0,
                signal_probability: Some(0.5),
                dc: false,
                stress_temp: 100.0,
                stress_vdd: 1.8,
            }),
            ..tt()
        };
        let names = |name: &str| vec![format!("\"{name}\"")];
        assert!(check_ageing(&names("scaledlib_hd__tt_025C_1v80_nbti10y_sp50"), &aged).is_ok());
        assert!(check_ageing(&names("scaledlib_hd__tt_025C_1v80"), &tt()).is_ok());
        assert!(check_ageing(&names("sky130_fd_sc_hd__tt_025C_1v80"), &tt()).is_ok());

        // fresh at aged, another aged corner, aged at fresh, no name
        assert!(check_ageing(&names("scaledlib_hd__tt_025C_1v80"), &aged).is_err());
        assert!(check_ageing(&names("scaledlib_hd__tt_025C_1v80_nbti3y_sp50"), &aged).is_err());
        assert!(check_ageing(&names("scaledlib_hd__tt_025C_1v80_nbti10y_sp50"), &tt()).is_err());
        assert!(check_ageing(&[], &aged).is_err());
    }

    fn library_of(conditions: &str) -> String {
        format!("library (x) {{\n  default_operating_conditions : \"{conditions}\";\n}}\n")
    }

    #[test]
    fn process_is_read_from_the_operating_conditions() {
        let ff = ff();
        let check = |text: &str, corner: &Corner| {
            let library = scan::library(text).unwrap();
            check_process(&scan::level(library.body).unwrap(), corner)
        };
        assert!(check(&library_of("ff_n40C_1v95"), &ff).is_ok());
        assert!(check(&library_of("tt_025C_1v80"), &tt()).is_ok());

        // the name and the process disagree each way, or the conditions are missing
        assert!(check(&library_of("tt_025C_1v80"), &ff).is_err());
        assert!(check(&library_of("ff_n40C_1v95"), &tt()).is_err());
        let ss_named_ff = Corner { process: "ss".into(), ..ff.clone() };
        assert!(check(&library_of("ff_n40C_1v95"), &ss_named_ff).is_err());
        assert!(check("library (x) {\n  nom_voltage : 1.95;\n}\n", &ff).is_err());
    }
}
