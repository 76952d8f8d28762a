use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use anyhow::{Context, Result, bail};

use crate::config::CELL_SET;
use crate::liberty::round_trip;

const SCRIPT: &str = include_str!("../../sta/roundtrip.tcl");
const NETLIST: &str = include_str!("../../tests/cases/roundtrip/roundtrip.v");
const CONSTRAINTS: &str = include_str!("../../tests/cases/roundtrip/roundtrip.sdc");

/// One timed path of tests/cases/roundtrip: start port and edge, end port and edge.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct PathEnd {
    pub from: &'static str,
    pub from_edge: &'static str,
    pub to: &'static str,
    pub to_edge: &'static str,
}

const fn path(from: &'static str, from_edge: &'static str, to_edge: &'static str) -> PathEnd {
    PathEnd { from, from_edge, to: "y", to_edge }
}

/// Every timed path of the netlist with each edge pair that it has. a, b, c and d pass unate
/// arcs only, so each of their edges reaches y with one edge. sel takes both senses of mux2i_1 S.
/// en and en_b take an enable arc on one edge (en rising, en_b falling) and a disable arc on the other.
pub const PATHS: [PathEnd; 20] = [
    path("a", "rise", "rise"),
    path("a", "fall", "fall"),
    path("b", "rise", "rise"),
    path("b", "fall", "fall"),
    path("c", "rise", "rise"),
    path("c", "fall", "fall"),
    path("d", "rise", "fall"),
    path("d", "fall", "rise"),
    path("sel", "rise", "rise"),
    path("sel", "rise", "fall"),
    path("sel", "fall", "rise"),
    path("sel", "fall", "fall"),
    path("en", "rise", "rise"),
    path("en", "rise", "fall"),
    path("en", "fall", "rise"),
    path("en", "fall", "fall"),
    path("en_b", "rise", "rise"),
    path("en_b", "rise", "fall"),
    path("en_b", "fall", "rise"),
    path("en_b", "fall", "fall"),
];

impl PathEnd {
    pub fn label(&self) -> String {
        format!("{} {} to {} {}", self.from, self.from_edge, self.to, self.to_edge)
    }
}

/// An arrival as OpenSTA printed it, and its value in ns.
#[derive(Debug, Clone, PartialEq)]
pub struct Arrival {
    pub end: PathEnd,
    pub text: String,
    pub ns: f64,
}

pub struct ArrivalRow {
    pub end: PathEnd,
    pub before: String,
    pub after: String,
    pub equal: bool,
}

pub struct CornerReport {
    pub file: String,
    pub rows: Vec<ArrivalRow>,
    pub kit_seconds: f64,
    pub subset_seconds: f64,
}

impl CornerReport {
    pub fn passed(&self) -> bool {
        !self.rows.is_empty() && self.rows.iter().all(|row| row.equal)
    }

    pub fn differing(&self) -> impl Iterator<Item = &ArrivalRow> {
        self.rows.iter().filter(|row| !row.equal)
    }

    /// One row of the summary table of `scaledlib check roundtrip-arrivals`.
    pub fn line(&self) -> String {
        let equal = self.rows.iter().filter(|row| row.equal).count();
        let verdict = if self.passed() { "equal" } else { "differs" };
        format!(
            "| {} | {} | {equal} | {:.2} | {:.2} | {verdict} |",
            self.file,
            self.rows.len(),
            self.kit_seconds,
            self.subset_seconds
        )
    }

    pub fn table(&self) -> String {
        let mut out = String::from("| file | path | kit (ns) | round trip (ns) | equal |\n|---|---|---|---|---|\n");
        for row in &self.rows {
            let _ = writeln!(
                out,
                "| {} | {} | {} | {} | {} |",
                self.file,
                row.end.label(),
                row.before,
                row.after,
                if row.equal { "yes" } else { "no" }
            );
        }
        out
    }
}

pub const SUMMARY_HEADER: &str =
    "| file | arrivals | equal | OpenSTA on kit file (s) | OpenSTA on subset (s) | result |\n|---|---|---|---|---|---|";

/// Run folder of one Liberty file under BUILD/checks/roundtrip-arrivals/.
pub fn corner_dir(build: &Path, lib: &Path) -> Result<PathBuf> {
    let stem = lib.file_stem().with_context(|| format!("{} has no file name", lib.display()))?;
    Ok(build.join("checks").join("roundtrip-arrivals").join(stem))
}

/// Round-trips a kit Liberty file to the cell set and compares the arrivals of OpenSTA on the
/// file as shipped with those on the written subset, text for text.
pub fn compare_corner(kit_lib: &Path, run_dir: &Path) -> Result<CornerReport> {
    let text = std::fs::read_to_string(kit_lib).with_context(|| format!("cannot read Liberty file {}", kit_lib.display()))?;
    let cells: Vec<String> = CELL_SET.iter().map(|cell| cell.to_string()).collect();
    let trip = round_trip(&text, &kit_lib.display().to_string(), &cells)?;
    drop(text);
    if let Some(difference) = &trip.difference {
        bail!("the subset of {} read back differs from the one written: {difference}", kit_lib.display());
    }

    let subset_dir = run_dir.join("subset");
    std::fs::create_dir_all(&subset_dir).with_context(|| format!("cannot make run folder {}", subset_dir.display()))?;
    let name = kit_lib.file_name().with_context(|| format!("{} has no file name", kit_lib.display()))?;
    let subset = subset_dir.join(name);
    std::fs::write(&subset, &trip.written).with_context(|| format!("cannot write {}", subset.display()))?;

    let started = Instant::now();
    let before = arrivals(kit_lib, &run_dir.join("kit"))?;
    let kit_seconds = started.elapsed().as_secs_f64();
    let started = Instant::now();
    let after = arrivals(&subset, &subset_dir)?;
    let subset_seconds = started.elapsed().as_secs_f64();

    let report = CornerReport {
        file: name.to_string_lossy().into_owned(),
        rows: compare(&before, &after)?,
        kit_seconds,
        subset_seconds,
    };
    std::fs::write(run_dir.join("arrivals.md"), report.table())?;
    Ok(report)
}

/// Pairs the arrivals of both sides by path. A path missing on either side, given twice,
/// or a differing count is an error, and an unequal pair is a row that fails.
pub fn compare(before: &[Arrival], after: &[Arrival]) -> Result<Vec<ArrivalRow>> {
    if before.is_empty() {
        bail!("no arrivals to compare");
    }
    if before.len() != after.len() {
        bail!("{} arrivals from the kit file and {} from the round trip", before.len(), after.len());
    }
    for (side, list) in [("kit file", before), ("round trip", after)] {
        for (index, arrival) in list.iter().enumerate() {
            if list[..index].iter().any(|earlier| earlier.end == arrival.end) {
                bail!("the {side} gives {} twice", arrival.end.label());
            }
        }
    }

    let mut rows = Vec::new();
    for old in before {
        let Some(new) = after.iter().find(|new| new.end == old.end) else {
            bail!("{} has an arrival from the kit file and none from the round trip", old.end.label());
        };
        rows.push(ArrivalRow {
            end: old.end,
            before: old.text.clone(),
            after: new.text.clone(),
            equal: old.text == new.text,
        });
    }
    Ok(rows)
}

/// Arrivals of every path in `PATHS` with one Liberty file, OpenSTA run in `run_dir`.
pub fn arrivals(lib: &Path, run_dir: &Path) -> Result<Vec<Arrival>> {
    let lib = lib
        .canonicalize()
        .with_context(|| format!("cannot find Liberty file {}", lib.display()))?;
    let lib = lib.to_str().context("the Liberty path is not valid UTF-8")?;
    if lib.contains(['{', '}', '\\']) {
        bail!("the Liberty path {lib} holds a brace or backslash, which the Tcl driver can't quote");
    }
    std::fs::create_dir_all(run_dir).with_context(|| format!("cannot make run folder {}", run_dir.display()))?;
    std::fs::write(run_dir.join("roundtrip.tcl"), SCRIPT)?;
    std::fs::write(run_dir.join("roundtrip.v"), NETLIST)?;
    std::fs::write(run_dir.join("roundtrip.sdc"), CONSTRAINTS)?;
    let paths: Vec<String> = PATHS
        .iter()
        .map(|end| format!("{{{} {} {} {}}}", end.from, end.from_edge, end.to, end.to_edge))
        .collect();
    let driver = format!(
        "set liberty {{{lib}}}\nset netlist roundtrip.v\nset constraints roundtrip.sdc\nset paths {{{}}}\nsource roundtrip.tcl\n",
        paths.join(" ")
    );
    std::fs::write(run_dir.join("run.tcl"), driver)?;

    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-threads", "1", "-exit", "run.tcl"])
        .current_dir(run_dir)
        .output()
        .context("OpenSTA could not be started (is sta on PATH?)")?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(run_dir.join("run.log"), &text)?;
    if !output.status.success() {
        bail!("OpenSTA exited with {} in {}\n{}", output.status, run_dir.display(), text.trim_end());
    }
    parse_arrivals(&text).with_context(|| format!("OpenSTA output in {}", run_dir.display()))
}

/// Reads the lines of sta/roundtrip.tcl, in the order of `PATHS`. Every line must be an arrival
/// of a known path with nine decimals, so a warning, a garbled or cut line, a repeated path or
/// a missing one fails.
pub fn parse_arrivals(text: &str) -> Result<Vec<Arrival>> {
    let mut found: Vec<Arrival> = Vec::new();
    for line in text.lines().map(str::trim).filter(|line| !line.is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let ["arrival", from, from_edge, to, to_edge, value] = words.as_slice() else {
            bail!("unexpected line from OpenSTA: '{line}'");
        };
        let Some(end) = PATHS
            .iter()
            .find(|end| end.from == *from && end.from_edge == *from_edge && end.to == *to && end.to_edge == *to_edge)
        else {
            bail!("OpenSTA gave an arrival of a path that is not timed here: '{line}'");
        };
        if found.iter().any(|arrival| arrival.end == *end) {
            bail!("OpenSTA gave {} twice", end.label());
        }
        let ns = arrival_ns(value).with_context(|| format!("in '{line}'"))?;
        found.push(Arrival { end: *end, text: value.to_string(), ns });
    }

    let missing: Vec<String> = PATHS
        .iter()
        .filter(|end| !found.iter().any(|arrival| arrival.end == **end))
        .map(PathEnd::label)
        .collect();
    if !missing.is_empty() {
        bail!("OpenSTA gave no arrival for {}", missing.join(", "));
    }
    Ok(PATHS
        .iter()
        .filter_map(|end| found.iter().find(|arrival| arrival.end == *end).cloned())
        .collect())
}

// digits, a point and exactly nine decimals, so a line cut inside its number fails
fn arrival_ns(value: &str) -> Result<f64> {
    let well_formed = value.split_once('.').is_some_and(|(whole, decimals)| {
        !whole.is_empty() && whole.bytes().all(|b| b.is_ascii_digit()) && decimals.len() == 9 && decimals.bytes().all(|b| b.is_ascii_digit())
    });
    if !well_formed {
        bail!("the arrival '{value}' is not a number of ns with nine decimals");
    }
    let ns: f64 = value.parse().with_context(|| format!("the arrival '{value}' is not a number"))?;
    if ns <= 0.0 {
        bail!("the arrival {value} ns is not positive");
    }
    Ok(ns)
}

#[derive(clap::Args, Debug)]
pub struct Args {
    /// kit Liberty files, each timed as shipped and after the round trip
    #[arg(required = true)]
    pub libs: Vec<PathBuf>,
    /// build folder for the written subsets and OpenSTA's runs
    #[arg(long, default_value = "build")]
    pub build: PathBuf,
}

pub fn run(args: Args) -> Result<()> {
    let mut failed = Vec::new();
    println!("{SUMMARY_HEADER}");
    for lib in &args.libs {
        match corner_dir(&args.build, lib).and_then(|dir| compare_corner(lib, &dir)) {
            Ok(report) => {
                println!("{}", report.line());
                for row in report.differing() {
                    eprintln!("{}: {} is {} ns from the kit file and {} ns after the round trip", report.file, row.end.label(), row.before, row.after);
                }
                if !report.passed() {
                    failed.push(lib.display().to_string());
                }
            }
            Err(error) => {
                println!("| {} | | | | | fail |", lib.display());
                eprintln!("{}: {error:#}", lib.display());
                failed.push(lib.display().to_string());
            }
        }
    }
    if !failed.is_empty() {
        bail!("arrivals differ or could not be compared on {} of {} files: {}", failed.len(), args.libs.len(), failed.join(", "));
    }
    Ok(())
}
