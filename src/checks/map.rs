use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail};

pub const DESIGN: &str = include_str!("../../tests/cases/map/bus.v");
const THREE_STATE_MAP: &str = include_str!("../../tests/cases/map/three_state.v");
const GATE_MAP: &str = include_str!("../../tests/cases/map/gates.v");

pub const TOP: &str = "bus_top";
pub const NOR3_1: &str = "sky130_fd_sc_hd__nor3_1";
pub const MUX2I_1: &str = "sky130_fd_sc_hd__mux2i_1";

/// A written three-state cell and the bus of the design that it drives. A bus with a define
/// is compiled in only when the library holds its cell, and one without is always needed.
pub struct Driver {
    pub cell: &'static str,
    pub bus: &'static str,
    pub define: Option<&'static str>,
    map_type: &'static str,
}

pub const DRIVERS: [Driver; 4] = [
    Driver { cell: "sky130_fd_sc_hd__einvn_1", bus: "bus_einvn_1", define: None, map_type: "$__TBUF_EINVN_1" },
    Driver { cell: "sky130_fd_sc_hd__ebufn_8", bus: "bus_ebufn_8", define: Some("HAS_EBUFN_8"), map_type: "$__TBUF_EBUFN_8" },
    Driver { cell: "sky130_fd_sc_hd__einvp_2", bus: "bus_einvp_2", define: Some("HAS_EINVP_2"), map_type: "$__TBUF_EINVP_2" },
    Driver { cell: "sky130_fd_sc_hd__ebufn_1", bus: "bus_ebufn_1", define: Some("HAS_EBUFN_1"), map_type: "$__TBUF_EBUFN_1" },
];

// the design's buses raise these two, so they are demoted to messages and the drivers of
// each bus are read from the final check instead
const DEMOTED: [&str; 2] = [
    "^Yosys has only limited support for tri-state logic",
    "^multiple conflicting drivers for bus_top\\.\\\\bus_",
];

// a design without flip-flops always draws this from abc's scorr
const ABC_COMBINATIONAL: &str = "ABC: Warning: The network is combinational";

// abc's logic gates for the techmap way, exactly those that gates.v maps
const ABC_GATES: &str = "AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT,MUX";

#[derive(Debug, Clone, PartialEq)]
pub enum Way {
    Abc,
    /// abc refused the library with this line
    Techmap(String),
}

impl Way {
    pub fn label(&self) -> String {
        match self {
            Way::Abc => "abc".into(),
            Way::Techmap(refusal) => format!("techmap (abc: {refusal})"),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellCount {
    pub cell: String,
    pub count: usize,
    /// None where stat printed '-', an area it does not know
    pub area: Option<f64>,
    pub line: String,
}

/// The `stat -liberty` report of one module.
#[derive(Debug, Clone, PartialEq)]
pub struct Stat {
    pub module: String,
    pub cells: usize,
    pub types: Vec<CellCount>,
    pub processes: Option<String>,
    pub unknown_areas: Vec<String>,
    pub area: f64,
}

impl Stat {
    pub fn count(&self, cell: &str) -> usize {
        self.types.iter().find(|t| t.cell == cell).map_or(0, |t| t.count)
    }

    pub fn summary(&self) -> String {
        let parts: Vec<String> = self.types.iter().map(|t| format!("{} {}", t.count, short(&t.cell))).collect();
        parts.join(", ")
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Proof {
    Proven,
    Failed,
    /// the mapped design already misses, so its netlist is not compared
    NotTried,
}

#[derive(Debug)]
pub struct MapReport {
    pub lib: String,
    pub buses: Vec<&'static str>,
    pub way: Way,
    pub stat: Stat,
    pub proof: Proof,
    pub misses: Vec<String>,
    pub run_dir: PathBuf,
}

impl MapReport {
    pub fn passed(&self) -> bool {
        self.proof == Proof::Proven && self.misses.is_empty()
    }

    pub fn line(&self) -> String {
        let buses: Vec<&str> = self.buses.iter().map(|bus| bus.trim_start_matches("bus_")).collect();
        format!(
            "| {} | {} | {} | {} | {:.3} | {} | {} |",
            self.lib,
            buses.join(", "),
            self.way.label(),
            self.stat.summary(),
            self.stat.area,
            match self.proof {
                Proof::Proven => "proven",
                Proof::Failed => "fails",
                Proof::NotTried => "not tried",
            },
            if self.passed() { "pass" } else { "miss" }
        )
    }
}

pub const HEADER: &str =
    "| library | buses | way | cells | area (um2) | equivalence | result |\n|---|---|---|---|---|---|---|";

fn short(cell: &str) -> &str {
    cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)
}

/// `scaledlib check map`: each library maps the design in its own folder under
/// BUILD/checks/map/, one table row per library, and any miss fails the whole run.
pub fn check_libraries(libs: &[PathBuf], build: &Path) -> Result<()> {
    let mut dirs: Vec<PathBuf> = Vec::new();
    for lib in libs {
        let dir = run_dir(build, lib)?;
        if dirs.contains(&dir) {
            bail!("two libraries would share the run folder {}", dir.display());
        }
        dirs.push(dir);
    }

    let mut failed = Vec::new();
    println!("{HEADER}");
    for (lib, dir) in libs.iter().zip(&dirs) {
        match map_library(lib, DESIGN, dir) {
            Ok(report) => {
                println!("{}", report.line());
                for miss in &report.misses {
                    eprintln!("{}: {miss}", lib.display());
                }
                if !report.passed() {
                    failed.push(lib.display().to_string());
                }
            }
            Err(error) => {
                println!("| {} | | | | | | fail |", lib.display());
                eprintln!("{}: {error:#}", lib.display());
                failed.push(lib.display().to_string());
            }
        }
    }
    if !failed.is_empty() {
        bail!("Yosys mapping fails on {} of {} libraries: {}", failed.len(), libs.len(), failed.join(", "));
    }
    Ok(())
}

fn run_dir(build: &Path, lib: &Path) -> Result<PathBuf> {
    let stem = lib.file_stem().with_context(|| format!("{} has no file name", lib.display()))?;
    Ok(build.join("checks").join("map").join(stem))
}

/// Reads the library in Yosys, picks the design's buses by the cells it holds, maps the design
/// with abc or, where abc refuses the library, with the gate map, and proves the netlist equal
/// to the design. Refusals and errors of Yosys are errors; what the mapped design shows is a miss.
pub fn map_library(lib: &Path, design: &str, run_dir: &Path) -> Result<MapReport> {
    let lib_path = script_path(lib)?;
    if run_dir.exists() {
        std::fs::remove_dir_all(run_dir).with_context(|| format!("cannot clear run folder {}", run_dir.display()))?;
    }
    std::fs::create_dir_all(run_dir).with_context(|| format!("cannot make run folder {}", run_dir.display()))?;
    std::fs::write(run_dir.join("design.v"), design)?;
    std::fs::write(run_dir.join("three_state.v"), THREE_STATE_MAP)?;
    std::fs::write(run_dir.join("gates.v"), GATE_MAP)?;

    // read
    let read = yosys(run_dir, "read", &format!("read_liberty {lib_path}\ntee -o cells.txt ls\n"))?;
    read.clean().context("Yosys refuses the library")?;
    let cells = parse_cells(&std::fs::read_to_string(run_dir.join("cells.txt"))?).context("Yosys's cell list")?;

    // design by the cells present
    let mut buses = Vec::new();
    for driver in &DRIVERS {
        let held = cells.iter().any(|cell| cell == driver.cell);
        if !held && driver.define.is_none() {
            bail!("the library lacks {}, which drives {} of the design", driver.cell, driver.bus);
        }
        if held {
            buses.push(driver.bus);
        }
    }
    let defines = defines(&buses);

    // map: abc first, the gate map where abc refuses the library
    let abc = yosys(run_dir, "abc", &map_script(&lib_path, &defines, &buses, None))?;
    let way = match abc.refusal() {
        Some(line) => {
            let warned = warnings(&abc.log);
            if !warned.is_empty() {
                bail!("abc refuses the library, and Yosys warns: {}", warned.join(" / "));
            }
            Way::Techmap(line)
        }
        None => {
            abc.clean().context("abc cannot map the design")?;
            Way::Abc
        }
    };
    if let Way::Techmap(_) = &way {
        if !cells.iter().any(|cell| cell == NOR3_1) {
            bail!("abc refuses the library and the gate map needs {NOR3_1}, which it lacks");
        }
        let mux = if cells.iter().any(|cell| cell == MUX2I_1) { " -D HAS_MUX2I_1" } else { "" };
        let techmap = yosys(run_dir, "techmap", &map_script(&lib_path, &defines, &buses, Some(mux)))?;
        techmap.clean().context("the techmap way fails")?;
    }

    // what the mapped design holds
    let stat = parse_stat(&std::fs::read_to_string(run_dir.join("stat.txt"))?).context("Yosys's stat report")?;
    let mut misses = Vec::new();
    for count in &stat.types {
        if !cells.contains(&count.cell) {
            misses.push(format!("a cell that is not from the library is left: '{}'", count.line));
        }
    }
    if let Some(line) = &stat.processes {
        misses.push(format!("a process is left: '{line}'"));
    }
    for line in &stat.unknown_areas {
        misses.push(format!("stat: '{line}'"));
    }
    let check = std::fs::read_to_string(run_dir.join("check.txt"))?;
    misses.extend(bus_misses(&check, &buses));

    // equivalence, on a netlist of library cells only
    let mut proof = Proof::NotTried;
    if misses.is_empty() {
        proof = match prove(lib, &buses, run_dir)? {
            None => Proof::Proven,
            Some(line) => {
                misses.push(format!("the netlist differs from the design: '{line}'"));
                Proof::Failed
            }
        };
    }

    Ok(MapReport {
        lib: lib.file_name().map_or_else(|| lib.display().to_string(), |name| name.to_string_lossy().into_owned()),
        buses,
        way,
        stat,
        proof,
        misses,
        run_dir: run_dir.to_path_buf(),
    })
}

fn script_path(lib: &Path) -> Result<String> {
    let path = lib.canonicalize().with_context(|| format!("cannot find Liberty file {}", lib.display()))?;
    let path = path.to_str().context("the Liberty path is not valid UTF-8")?.to_string();
    if path.contains(|c: char| c.is_whitespace() || c == '"') {
        bail!("the Liberty path {path} holds a space or quote, which a Yosys script can't carry");
    }
    Ok(path)
}

fn defines(buses: &[&str]) -> String {
    DRIVERS
        .iter()
        .filter(|driver| buses.contains(&driver.bus))
        .filter_map(|driver| driver.define)
        .map(|define| format!(" -D{define}"))
        .collect()
}

/// Proves RUN_DIR/netlist.v, read with the library's cell functions, equal to RUN_DIR/design.v
/// compiled with the given buses. None when proven, else the line of the failed proof.
pub fn prove(lib: &Path, buses: &[&str], run_dir: &Path) -> Result<Option<String>> {
    let proof = yosys(run_dir, "proof", &proof_script(&script_path(lib)?, &defines(buses)))?;
    proof.clean_or_failed_proof().context("the equivalence run fails")?;
    match proof.log.lines().find(|line| line.starts_with("SAT proof finished")) {
        Some(line) if line.ends_with("SUCCESS!") => Ok(None),
        Some(line) => Ok(Some(line.to_string())),
        None => bail!("the equivalence run printed no proof result"),
    }
}

/// The mapping script. `gate_map` is None for the abc way and holds techmap's defines for the other.
fn map_script(lib: &str, defines: &str, buses: &[&str], gate_map: Option<&str>) -> String {
    let mut script = String::new();
    // abc's SCL cache in the temp folder is shared by every run of the user, so it is kept off
    script.push_str("libcache -scl -disable\n");
    script.push_str(&format!("read_liberty -lib {lib}\n"));
    script.push_str(&format!("read_verilog{defines} design.v\n"));
    script.push_str(&format!("hierarchy -check -top {TOP}\nproc\ntribuf\nsynth -top {TOP} -noabc\n"));
    for driver in DRIVERS.iter().filter(|driver| buses.contains(&driver.bus)) {
        script.push_str(&format!("chtype -set {} w:{} %ci1 t:$_TBUF_ %i\n", driver.map_type, driver.bus));
    }
    script.push_str("techmap -map three_state.v\nopt\n");
    match gate_map {
        None => script.push_str(&format!("abc -liberty {lib}\n")),
        Some(defines) => {
            script.push_str(&format!("abc -g {ABC_GATES}\n"));
            script.push_str(&format!("techmap{defines} -map gates.v\n"));
        }
    }
    script.push_str("opt_clean\nhierarchy -check\n");
    script.push_str("tee -o check.txt check\n");
    script.push_str(&format!("tee -o stat.txt stat -liberty {lib}\n"));
    script.push_str("write_verilog -noattr netlist.v\n");
    script
}

// tribuf -formal turns the buses of both sides into logic. A bus that the design leaves
// floating is x in gold and not compared, and two drivers on at once fail the asserts.
fn proof_script(lib: &str, defines: &str) -> String {
    format!(
        "read_verilog{defines} design.v\nproc\nrename {TOP} gold\n\
         read_liberty {lib}\nread_verilog netlist.v\nrename {TOP} gate\nflatten gate\n\
         tribuf -formal\n\
         miter -equiv -flatten -make_outputs -ignore_gold_x gold gate miter\nhierarchy -top miter\n\
         sat -verify -prove trigger 0 -prove-asserts -enable_undef -set-def-inputs miter\n"
    )
}

/// One Yosys run: its exit and its whole log.
pub struct Run {
    pub success: bool,
    pub log: String,
}

impl Run {
    /// A failed run or any warning is an error carrying the lines that show it.
    pub fn clean(&self) -> Result<()> {
        let warnings = warnings(&self.log);
        if !self.success {
            let mut lines = errors(&self.log);
            lines.extend(warnings);
            if lines.is_empty() {
                lines.push(self.log.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("no output").to_string());
            }
            bail!("Yosys failed: {}", lines.join(" / "));
        }
        if !warnings.is_empty() {
            bail!("Yosys warns: {}", warnings.join(" / "));
        }
        Ok(())
    }

    // sat -verify ends the run with an error when the proof fails, which the caller reports
    fn clean_or_failed_proof(&self) -> Result<()> {
        let failed_proof = self.log.lines().any(|line| line == "SAT proof finished - model found: FAIL!")
            && errors(&self.log).iter().all(|line| line == "ERROR: Called with -verify and proof did fail!");
        if failed_proof && warnings(&self.log).is_empty() {
            return Ok(());
        }
        self.clean()
    }

    /// abc's refusal of a library with too few logic cell classes, the one failure that
    /// sends a library to the techmap way.
    pub fn refusal(&self) -> Option<String> {
        if self.success {
            return None;
        }
        self.log.lines().find(|line| is_refusal(line)).map(str::to_string)
    }
}

fn is_refusal(line: &str) -> bool {
    line.strip_prefix("Library with only ")
        .and_then(|rest| rest.strip_suffix(" cell classes cannot be used."))
        .is_some_and(|count| !count.is_empty() && count.bytes().all(|b| b.is_ascii_digit()))
}

/// Runs `yosys -s STEP.ys` in the run folder, its log in STEP.log.
pub fn yosys(run_dir: &Path, step: &str, script: &str) -> Result<Run> {
    let script_name = format!("{step}.ys");
    let log_name = format!("{step}.log");
    std::fs::write(run_dir.join(&script_name), script)?;
    let _ = std::fs::remove_file(run_dir.join(&log_name));
    let mut command = Command::new("yosys");
    command.args(["-Q", "-T", "-q", "-l", &log_name]);
    for pattern in DEMOTED {
        command.args(["-w", pattern]);
    }
    let output = command
        .args(["-s", &script_name])
        .current_dir(run_dir)
        .output()
        .context("Yosys could not be started (is yosys on PATH?)")?;

    // abc prints some lines, its refusal among them, to the console and not into the log
    let mut log = std::fs::read_to_string(run_dir.join(&log_name)).unwrap_or_default();
    let console = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let unlogged: Vec<&str> = console.lines().filter(|line| !log.lines().any(|logged| logged == *line)).collect();
    for line in unlogged {
        log.push_str(line);
        log.push('\n');
    }
    std::fs::write(run_dir.join(&log_name), &log)?;
    Ok(Run { success: output.status.success(), log })
}

/// Every warning line of a Yosys log, except those printed as messages through `-w` and abc's
/// note that the design has no flip-flops.
pub fn warnings(log: &str) -> Vec<String> {
    log.lines()
        .filter(|line| line.to_ascii_lowercase().contains("warning"))
        .filter(|line| !line.starts_with("Suppressed "))
        .filter(|line| !line.starts_with(ABC_COMBINATIONAL))
        .map(str::to_string)
        .collect()
}

/// Each ERROR line of a Yosys log with its indented continuation.
pub fn errors(log: &str) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    let mut open = false;
    for line in log.lines() {
        if line.starts_with("ERROR:") {
            found.push(line.to_string());
            open = true;
        } else if open && line.starts_with(char::is_whitespace) && !line.trim().is_empty() {
            if let Some(last) = found.last_mut() {
                last.push(' ');
                last.push_str(line.trim());
            }
        } else {
            open = false;
        }
    }
    found
}

/// The module names of `ls`, which are the library's cells after `read_liberty`.
pub fn parse_cells(text: &str) -> Result<Vec<String>> {
    let mut lines = text.lines().map(str::trim).filter(|line| !line.is_empty());
    let header = lines.next().context("no module list")?;
    let count: usize = header
        .strip_suffix(" modules:")
        .or_else(|| header.strip_suffix(" module:"))
        .and_then(|number| number.parse().ok())
        .with_context(|| format!("'{header}' is not a module count"))?;
    let cells: Vec<String> = lines.map(str::to_string).collect();
    if let Some(bad) = cells.iter().find(|cell| cell.contains(char::is_whitespace)) {
        bail!("'{bad}' is not a module name");
    }
    if cells.len() != count {
        bail!("{count} modules announced and {} listed", cells.len());
    }
    if count == 0 {
        bail!("the library holds no cell");
    }
    Ok(cells)
}

/// Reads the report of `stat -liberty` on one module. Every line must be known, the counts of
/// the cell types must add up to the cell count, and the chip area must be given.
pub fn parse_stat(text: &str) -> Result<Stat> {
    let mut module = None;
    let mut cells = None;
    let mut types = Vec::new();
    let mut processes = None;
    let mut unknown_areas = Vec::new();
    let mut area = None;
    for line in text.lines() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('+') || trimmed.starts_with('|') || is_section_title(trimmed, "Printing statistics.") {
            continue;
        }
        if let Some(name) = trimmed.strip_prefix("=== ").and_then(|rest| rest.strip_suffix(" ===")) {
            if module.replace(name.to_string()).is_some() {
                bail!("the report holds more than one module");
            }
            continue;
        }
        if module.is_none() {
            bail!("'{trimmed}' comes before the module title");
        }
        if trimmed.starts_with("Area for cell type ") && trimmed.ends_with(" is unknown!") {
            unknown_areas.push(trimmed.to_string());
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix("Chip area for module ") {
            let (_, value) = rest.rsplit_once(": ").with_context(|| format!("'{trimmed}' has no value"))?;
            let value: f64 = value.parse().with_context(|| format!("the chip area in '{trimmed}' is not a number"))?;
            if area.replace(value).is_some() {
                bail!("the report gives the chip area twice");
            }
            continue;
        }
        if trimmed.starts_with("of which used for sequential elements: ") {
            continue;
        }
        let words: Vec<&str> = trimmed.split_whitespace().collect();

        // count, then area or '-' under -liberty, then a label
        let Some((count, rest)) = words.split_first() else { continue };
        let count: usize = count.parse().with_context(|| format!("unparsed stat line '{trimmed}'"))?;
        let (cell_area, label) = match rest {
            [value, label @ ..] if !label.is_empty() && *value == "-" => (None, label),
            [value, label @ ..] if !label.is_empty() && value.parse::<f64>().is_ok() => (value.parse().ok(), label),
            label => (None, label),
        };
        let label = label.join(" ");
        match label.as_str() {
            "wires" | "wire bits" | "public wires" | "public wire bits" | "ports" | "port bits" | "memories"
            | "memory bits" => {}
            "processes" => processes = Some(trimmed.to_string()),
            "cells" => {
                if cells.replace(count).is_some() {
                    bail!("the report gives the cell count twice");
                }
            }
            _ => {
                if cells.is_none() || label.is_empty() || label.contains(char::is_whitespace) {
                    bail!("unparsed stat line '{trimmed}'");
                }
                if types.iter().any(|t: &CellCount| t.cell == label) {
                    bail!("the report gives {label} twice");
                }
                types.push(CellCount { cell: label, count, area: cell_area, line: trimmed.to_string() });
            }
        }
    }

    let module = module.context("the report has no module title")?;
    let cells = cells.context("the report has no cell count")?;
    let area = area.context("the report has no chip area")?;
    let listed: usize = types.iter().map(|t| t.count).sum();
    if listed != cells {
        bail!("the report counts {cells} cells and lists {listed} by type");
    }
    Ok(Stat { module, cells, types, processes, unknown_areas, area })
}

// "16. Printing statistics."
fn is_section_title(line: &str, title: &str) -> bool {
    line.strip_suffix(title)
        .and_then(|number| number.strip_suffix(' '))
        .is_some_and(|number| number.trim_end_matches('.').split('.').all(|part| !part.is_empty() && part.bytes().all(|b| b.is_ascii_digit())))
}

/// Every bus of the design must show up in the final `check` with two or more drivers, each
/// the bus's own three-state cell; any other line of the report is a miss.
pub fn bus_misses(check: &str, buses: &[&str]) -> Vec<String> {
    let mut misses = Vec::new();
    let mut drivers: Vec<(String, Vec<String>)> = Vec::new();
    let prefix = format!("Suppressed Warning: multiple conflicting drivers for {TOP}.\\");
    for line in check.lines().map(str::trim_end).filter(|line| !line.trim().is_empty()) {
        if let Some(bus) = line.strip_prefix(&prefix).and_then(|rest| rest.strip_suffix(':')) {
            drivers.push((bus.to_string(), Vec::new()));
        } else if let (Some(cell), Some((_, current))) = (driver_cell(line), drivers.last_mut()) {
            current.push(cell.to_string());
        } else if !is_section_title(line, "Executing CHECK pass (checking for obvious problems).")
            && line != format!("Checking module {TOP}...")
            && !is_problem_count(line)
        {
            misses.push(format!("check: '{}'", line.trim()));
        }
    }

    for bus in buses {
        let cell = DRIVERS.iter().find(|driver| driver.bus == *bus).map(|driver| driver.cell).unwrap_or("");
        match drivers.iter().find(|(name, _)| name == bus) {
            None => misses.push(format!("{bus} has fewer than two drivers")),
            Some((_, cells)) => {
                if cells.len() < 2 {
                    misses.push(format!("{bus} lists {} drivers", cells.len()));
                }
                for other in cells.iter().filter(|driver| *driver != cell) {
                    misses.push(format!("{bus} is driven by {other}, not {cell}"));
                }
            }
        }
    }
    for (name, _) in &drivers {
        if !buses.contains(&name.as_str()) {
            misses.push(format!("{name} has more than one driver and is no bus of the design"));
        }
    }
    misses
}

// "    port Z[0] of cell _15_ (sky130_fd_sc_hd__einvn_1)"
fn driver_cell(line: &str) -> Option<&str> {
    let rest = line.trim_start().strip_prefix("port ")?;
    let (_, cell) = rest.split_once(" of cell ")?;
    cell.rsplit_once(" (")?.1.strip_suffix(')')
}

fn is_problem_count(line: &str) -> bool {
    line.strip_prefix("Found and reported ")
        .and_then(|rest| rest.strip_suffix(" problems.").or_else(|| rest.strip_suffix(" problem.")))
        .is_some_and(|count| count.parse::<usize>().is_ok())
}

#[derive(clap::Args, Debug)]
pub struct Args {
    /// Liberty file to map; may be given once per file
    #[arg(long = "lib", required = true)]
    pub libs: Vec<PathBuf>,
    /// build folder for Yosys's runs
    #[arg(long, default_value = "build")]
    pub build: PathBuf,
}

pub fn run(args: Args) -> Result<()> {
    check_libraries(&args.libs, &args.build)
}
