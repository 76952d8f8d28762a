use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use sha2::{Digest, Sha256};

use super::{Setup, aged_subcircuit, scan};
pub use super::scan::LibraryCell;
use crate::config::{Config, Corner};
use crate::output::write_atomic;

const LIBRARY_KEY: &str = "library: ";
const CELLS_KEY: &str = "cells: ";
const RESULT_KEY: &str = "result: ";
const LIBRARY_PREFIX: &str = "scaledlib_hd__";

/// The own re-simulations whose reports are stamped with the library they judged.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    ThreeState,
    Disable,
    Capacitance,
}

impl Kind {
    pub const ALL: [Kind; 3] = [Kind::ThreeState, Kind::Disable, Kind::Capacitance];

    /// The start of its report's file name, before `.CORNER.md`.
    pub fn prefix(self) -> &'static str {
        match self {
            Kind::ThreeState => "three_state",
            Kind::Disable => "disable_second",
            Kind::Capacitance => "capacitance",
        }
    }

    pub fn command(self) -> &'static str {
        match self {
            Kind::ThreeState => "three-state",
            Kind::Disable => "disable",
            Kind::Capacitance => "capacitance",
        }
    }

    pub fn title(self) -> &'static str {
        match self {
            Kind::ThreeState => "Three-state tables against the hand-written testbenches",
            Kind::Disable => "Second simulation of the disable delay",
            Kind::Capacitance => "Pin capacitance against RC charging",
        }
    }

    /// Whether the check judges this cell: every cell for capacitance, three-state cells otherwise.
    pub fn judges(self, cell: &LibraryCell) -> bool {
        match self {
            Kind::Capacitance => true,
            Kind::ThreeState | Kind::Disable => cell.three_state,
        }
    }

    fn cell_words(self) -> &'static str {
        match self {
            Kind::Capacitance => "cell",
            Kind::ThreeState | Kind::Disable => "three-state cell",
        }
    }

    pub fn file_name(self, corner: &str) -> String {
        format!("{}.{corner}.md", self.prefix())
    }
}

/// A library as a check read it: its file name, the sha256 of its bytes, its text and its cells.
#[derive(Debug, Clone)]
pub struct Judged {
    pub file: String,
    pub sha256: String,
    pub text: String,
    pub cells: Vec<LibraryCell>,
}

pub fn sha256_hex(bytes: &[u8]) -> String {
    Sha256::digest(bytes).iter().fold(String::with_capacity(64), |mut out, byte| {
        let _ = write!(out, "{byte:02x}");
        out
    })
}

/// Reads a library once, so that the text judged and the hash reported are of the same bytes.
pub fn read_library(path: &Path) -> Result<Judged> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read Liberty {}", path.display()))?;
    let file = path
        .file_name()
        .with_context(|| format!("{} has no file name", path.display()))?
        .to_string_lossy()
        .into_owned();
    let sha256 = sha256_hex(&bytes);
    let text = String::from_utf8(bytes).with_context(|| format!("{} is not UTF-8 text", path.display()))?;
    let cells = scan::library_cells(&text).with_context(|| format!("in {}", path.display()))?;
    Ok(Judged { file, sha256, text, cells })
}

impl Judged {
    /// Refuses a library whose file name is not scaledlib_hd__CORNER.lib of this corner.
    pub fn check_corner(&self, corner: &str) -> Result<()> {
        if library_corner(&self.file) != Some(corner) {
            bail!("{} is not named {LIBRARY_PREFIX}{corner}.lib, so its report could not be told from another corner's", self.file);
        }
        Ok(())
    }

    /// The given cells, each in the library and of the check's kind, or every cell of its kind.
    pub fn pick_cells(&self, kind: Kind, given: &[String]) -> Result<Vec<String>> {
        if given.is_empty() {
            let cells: Vec<String> = self.cells.iter().filter(|cell| kind.judges(cell)).map(|cell| cell.name.clone()).collect();
            if cells.is_empty() {
                bail!("{} holds no {}, so the {} check has nothing to judge", self.file, kind.cell_words(), kind.command());
            }
            return Ok(cells);
        }
        for name in given {
            let Some(cell) = self.cells.iter().find(|cell| cell.name == *name) else {
                bail!("{} holds no cell {name}", self.file);
            };
            if !kind.judges(cell) {
                bail!("{name} in {} is not a {}", self.file, kind.cell_words());
            }
            if given.iter().filter(|other| *other == name).count() > 1 {
                bail!("{name} is given twice");
            }
        }
        Ok(given.to_vec())
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Outcome {
    /// every figure within its bound
    Pass,
    /// a figure over its bound
    Miss,
    /// a cell could not be judged
    Fail,
}

impl Outcome {
    pub fn word(self) -> &'static str {
        match self {
            Outcome::Pass => "pass",
            Outcome::Miss => "miss",
            Outcome::Fail => "fail",
        }
    }

    fn parse(word: &str) -> Option<Outcome> {
        [Outcome::Pass, Outcome::Miss, Outcome::Fail].into_iter().find(|outcome| outcome.word() == word)
    }
}

/// Index of the greatest figure. A NaN figure was not judged, so it counts as the worst.
pub fn worst_index(figures: &[f64]) -> Option<usize> {
    if let Some(index) = figures.iter().position(|figure| figure.is_nan()) {
        return Some(index);
    }
    let mut worst: Option<usize> = None;
    for (index, figure) in figures.iter().enumerate() {
        if worst.is_none_or(|known| *figure > figures[known]) {
            worst = Some(index);
        }
    }
    worst
}

/// What a check found over its cells: each one's worst figure as a share of its bound, the
/// cells that missed and those that could not be judged, and the report body.
#[derive(Debug, Default)]
pub struct Tally {
    ratios: Vec<f64>,
    worsts: Vec<String>,
    missed: Vec<String>,
    failed: Vec<String>,
    pub body: String,
}

impl Tally {
    /// A judged cell: its worst figure over its bound, that figure in words, and its section.
    pub fn judged(&mut self, cell: &str, ratio: f64, worst: String, passed: bool, section: &str) {
        self.ratios.push(ratio);
        self.worsts.push(format!("{cell} {worst}"));
        if !passed {
            self.missed.push(cell.to_string());
        }
        let _ = writeln!(self.body, "## {cell}\n\n{}\n", section.trim_end());
    }

    pub fn not_judged(&mut self, cell: &str, error: &anyhow::Error) {
        self.failed.push(cell.to_string());
        let _ = writeln!(self.body, "## {cell}\n\nNot judged: {error:#}\n");
    }

    pub fn outcome(&self) -> Outcome {
        if !self.failed.is_empty() || self.ratios.is_empty() {
            Outcome::Fail
        } else if !self.missed.is_empty() {
            Outcome::Miss
        } else {
            Outcome::Pass
        }
    }

    /// The result line's text: the cells that could not be judged, then the worst figure.
    /// Writes the report of a finished check, then fails unless it passed.
    pub fn finish(self, judging: &Judging, method: String, report: Option<&Path>) -> Result<()> {
        let stamp = Stamp {
            kind: judging.kind,
            corner: &judging.corner.name,
            library: &judging.library,
            cells: &judging.cells,
            outcome: self.outcome(),
            result: self.result(),
            method,
            body: self.body,
        };
        finish(&stamp, report)
    }

    pub fn result(&self) -> String {
        let worst = worst_index(&self.ratios).map(|index| format!("worst {}", self.worsts[index]));
        match (self.failed.is_empty(), worst) {
            (true, Some(worst)) => worst,
            (true, None) => "no cell was judged".to_string(),
            (false, Some(worst)) => format!("{} could not be judged; of the others, {worst}", self.failed.join(", ")),
            (false, None) => format!("{} could not be judged", self.failed.join(", ")),
        }
    }
}

/// The options that every stamped check shares.
#[derive(clap::Args, Debug)]
pub struct Target {
    /// corner of the library, as configured
    #[arg(long)]
    pub corner: String,
    /// written library to judge (for disable, the one written from the results in BUILD/results/CORNER/), named with its sha256 in the report
    #[arg(long)]
    pub lib: PathBuf,
    /// cells to judge, by full name; default: every cell of the check's kind in the library (three-state cells for three-state and disable)
    #[arg(long, value_delimiter = ',')]
    pub cells: Vec<String>,
    /// markdown report to write, naming the library and its sha256; written on a miss too
    #[arg(long)]
    pub report: Option<PathBuf>,
    #[command(flatten)]
    pub setup: Setup,
}

/// A stamped check under way: its corner, the library as read and the cells it judges.
pub struct Judging<'a> {
    pub kind: Kind,
    pub corner: &'a Corner,
    pub library: Judged,
    pub cells: Vec<String>,
}

impl Target {
    /// Clears an earlier report, then reads the library and picks the cells.
    pub fn start<'a>(&self, kind: Kind, config: &'a Config) -> Result<Judging<'a>> {
        clear(self.report.as_deref())?;
        let corner = config.corner(&self.corner)?;
        let library = read_library(&self.lib)?;
        library.check_corner(&corner.name)?;
        let cells = library.pick_cells(kind, &self.cells)?;
        Ok(Judging { kind, corner, library, cells })
    }

    pub fn run_dir(&self, kind: Kind, corner: &str, cell: &str) -> PathBuf {
        self.setup.build.join("checks").join(kind.command()).join(corner).join(cell)
    }
}

/// Where the aged subcircuits come from at an aged corner.
#[derive(clap::Args, Debug)]
pub struct AgedNetlists {
    /// folder of aged subcircuits, one CELL.sp per cell, refused at a fresh corner; default: tests/cases/aged/CORNER/ where it holds the cell, else BUILD/netlist/CORNER/
    #[arg(long)]
    pub netlists: Option<PathBuf>,
}

impl AgedNetlists {
    pub fn check(&self, corner: &Corner) -> Result<()> {
        match (corner.is_aged(), &self.netlists) {
            (false, Some(dir)) => bail!("corner {} is fresh and the kit's subcircuits are simulated there, so --netlists {} is refused", corner.name, dir.display()),
            _ => Ok(()),
        }
    }

    /// The aged subcircuit of a cell, or None at a fresh corner, where the kit's is simulated.
    pub fn subcircuit(&self, corner: &Corner, cell: &str, build: &Path) -> Result<Option<PathBuf>> {
        self.check(corner)?;
        Ok(corner.is_aged().then(|| aged_subcircuit(corner, cell, self.netlists.as_deref(), build)))
    }
}

/// What a check found at one corner, to be written as its report.
pub struct Stamp<'a> {
    pub kind: Kind,
    pub corner: &'a str,
    pub library: &'a Judged,
    pub cells: &'a [String],
    pub outcome: Outcome,
    /// the worst figure, or what could not be judged
    pub result: String,
    /// what was compared with what, in a sentence or two
    pub method: String,
    pub body: String,
}

impl Stamp<'_> {
    pub fn render(&self) -> Result<String> {
        if self.cells.is_empty() {
            bail!("a report must name the cells it judged");
        }
        let mut out = String::new();
        writeln!(out, "# {} at {}\n", self.kind.title(), self.corner)?;
        writeln!(out, "Generated by `scaledlib check {}`; do not edit. {}\n", self.kind.command(), self.method.trim())?;
        writeln!(out, "{LIBRARY_KEY}{}, sha256 {}\n", self.library.file, self.library.sha256)?;
        writeln!(out, "{CELLS_KEY}{}\n", self.cells.join(", "))?;
        writeln!(out, "{RESULT_KEY}{}, {}\n", self.outcome.word(), self.result.trim())?;
        // a body line that starts like a stamp line is indented, so the stamp stays the only one
        for line in self.body.trim_end().lines() {
            if [LIBRARY_KEY, CELLS_KEY, RESULT_KEY].iter().any(|key| line.starts_with(key.trim_end())) {
                out.push_str("    ");
            }
            out.push_str(line);
            out.push('\n');
        }
        Ok(out)
    }
}

/// Removes the report of an earlier run, so that a check that stops early leaves none behind.
pub fn clear(report: Option<&Path>) -> Result<()> {
    let Some(path) = report else {
        return Ok(());
    };
    match std::fs::remove_file(path) {
        Ok(()) => Ok(()),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(error) => Err(error).with_context(|| format!("cannot remove the earlier report {}", path.display())),
    }
}

/// Prints the report and writes it, on a miss too, then fails unless it passed.
pub fn finish(stamp: &Stamp, report: Option<&Path>) -> Result<()> {
    let text = stamp.render()?;
    print!("{text}");
    if let Some(path) = report {
        write_atomic(path, &text)?;
        println!("wrote {}", path.display());
    }
    match stamp.outcome {
        Outcome::Pass => Ok(()),
        outcome => bail!("{} at {}: {}, {}", stamp.kind.command(), stamp.corner, outcome.word(), stamp.result),
    }
}

/// The stamp lines of a written report.
#[derive(Debug, Clone, PartialEq)]
pub struct Parsed {
    pub library: String,
    pub sha256: String,
    pub cells: Vec<String>,
    pub outcome: Outcome,
    pub result: String,
}

pub fn parse(text: &str) -> Result<Parsed> {
    let only = |key: &str| -> Result<&str> {
        let found: Vec<&str> = text.lines().filter_map(|line| line.strip_prefix(key.trim_end())).collect();
        match found.as_slice() {
            [value] => Ok(value.trim()),
            _ => bail!("the report has {} '{}' lines, not one", found.len(), key.trim_end()),
        }
    };

    let library_line = only(LIBRARY_KEY)?;
    let (library, sha256) = library_line
        .split_once(", sha256 ")
        .with_context(|| format!("the library line '{library_line}' is not FILE, sha256 HEX"))?;
    let library = library.trim();
    if library.is_empty() || library.contains(char::is_whitespace) || library.contains('/') {
        bail!("the library line names '{library}', not a file name");
    }
    if sha256.len() != 64 || !sha256.chars().all(|character| matches!(character, '0'..='9' | 'a'..='f')) {
        bail!("the library line's sha256 '{sha256}' is not 64 lower-case hex digits");
    }

    let cells: Vec<String> = only(CELLS_KEY)?.split(',').map(|cell| cell.trim().to_string()).collect();
    if cells.iter().any(|cell| cell.is_empty() || cell.contains(char::is_whitespace)) {
        bail!("the cells line holds an empty or spaced name");
    }
    for cell in &cells {
        if cells.iter().filter(|other| *other == cell).count() > 1 {
            bail!("the cells line names {cell} twice");
        }
    }

    let result = only(RESULT_KEY)?;
    let word = result.split(',').next().unwrap_or_default().trim();
    let outcome = Outcome::parse(word).with_context(|| format!("the result line starts with '{word}', not pass, miss or fail"))?;
    Ok(Parsed {
        library: library.to_string(),
        sha256: sha256.to_string(),
        cells,
        outcome,
        result: result.to_string(),
    })
}

/// One report that a library needs, or one found beside them, and what is wrong with it.
#[derive(Debug, Clone)]
pub struct ReportRow {
    pub library: String,
    pub report: String,
    pub problem: Option<String>,
}

/// The corner of a written library's file name, scaledlib_hd__CORNER.lib.
pub fn library_corner(file: &str) -> Option<&str> {
    file.strip_prefix(LIBRARY_PREFIX)?.strip_suffix(".lib").filter(|corner| !corner.is_empty())
}

/// Why a report does not stand for the library as it is, if it does not.
pub fn judge_report(text: &str, kind: Kind, library: &Judged) -> Option<String> {
    let parsed = match parse(text) {
        Ok(parsed) => parsed,
        Err(error) => return Some(format!("garbled: {error:#}")),
    };
    if parsed.library != library.file {
        return Some(format!("names {}, not {}", parsed.library, library.file));
    }
    if parsed.sha256 != library.sha256 {
        return Some(format!("stale: judged sha256 {}, and the library is now {}", parsed.sha256, library.sha256));
    }
    if parsed.outcome != Outcome::Pass {
        return Some(format!("did not pass: {}", parsed.result));
    }
    let expected: Vec<&str> = library.cells.iter().filter(|cell| kind.judges(cell)).map(|cell| cell.name.as_str()).collect();
    let unjudged: Vec<&str> = expected.iter().copied().filter(|cell| !parsed.cells.iter().any(|named| named == cell)).collect();
    if !unjudged.is_empty() {
        return Some(format!("does not judge {}", unjudged.join(", ")));
    }
    let foreign: Vec<&str> = parsed.cells.iter().map(String::as_str).filter(|cell| !expected.contains(cell)).collect();
    if !foreign.is_empty() {
        return Some(format!("names {}, not a {} of the library", foreign.join(", "), kind.cell_words()));
    }
    None
}

/// Every library in `lib_dir` against the reports in `reports_dir`: the capacitance report of its
/// corner always, and the three-state and disable reports when it holds a three-state cell. A
/// report of these kinds whose corner has no library in `lib_dir` is a problem too.
pub fn check_reports(lib_dir: &Path, reports_dir: &Path) -> Result<Vec<ReportRow>> {
    let files = file_names(lib_dir)?;
    let libraries: Vec<&String> = files.iter().filter(|file| library_corner(file).is_some()).collect();
    if libraries.is_empty() {
        bail!("{} holds no {LIBRARY_PREFIX}CORNER.lib", lib_dir.display());
    }
    if !reports_dir.is_dir() {
        bail!("the report folder {} does not exist", reports_dir.display());
    }

    let mut rows = Vec::new();
    let mut expected_reports = Vec::new();
    for file in &libraries {
        let library = read_library(&lib_dir.join(file))?;
        let corner = library_corner(file).unwrap_or_default();
        let three_state = library.cells.iter().any(|cell| cell.three_state);
        for kind in Kind::ALL {
            let name = kind.file_name(corner);
            let path = reports_dir.join(&name);
            let needed = kind == Kind::Capacitance || three_state;
            let problem = match std::fs::read(&path) {
                Err(error) if error.kind() == std::io::ErrorKind::NotFound => needed.then(|| "missing".to_string()),
                Err(error) => Some(format!("cannot be read: {error}")),
                Ok(bytes) => match String::from_utf8(bytes) {
                    Ok(text) => judge_report(&text, kind, &library),
                    Err(_) => Some("garbled: not UTF-8 text".to_string()),
                },
            };
            if needed || path.exists() {
                rows.push(ReportRow { library: file.to_string(), report: name.clone(), problem });
            }
            expected_reports.push(name);
        }
    }

    // reports of a corner whose library is not here
    for name in file_names(reports_dir)? {
        let corner = Kind::ALL
            .iter()
            .find_map(|kind| name.strip_prefix(kind.prefix())?.strip_prefix('.')?.strip_suffix(".md"));
        if corner.is_some() && !expected_reports.contains(&name) {
            let library = format!("{LIBRARY_PREFIX}{}.lib", corner.unwrap_or_default());
            let problem = format!("names a library that {} does not hold", lib_dir.display());
            rows.push(ReportRow { library, report: name, problem: Some(problem) });
        }
    }
    Ok(rows)
}

fn file_names(dir: &Path) -> Result<Vec<String>> {
    let mut names = Vec::new();
    for entry in std::fs::read_dir(dir).with_context(|| format!("cannot read folder {}", dir.display()))? {
        let entry = entry.with_context(|| format!("cannot read folder {}", dir.display()))?;
        if entry.file_type()?.is_file() {
            names.push(entry.file_name().to_string_lossy().into_owned());
        }
    }
    names.sort();
    Ok(names)
}

pub fn table(rows: &[ReportRow]) -> String {
    let mut out = String::from("| library | report | result |\n|---|---|---|\n");
    for row in rows {
        let _ = writeln!(out, "| {} | {} | {} |", row.library, row.report, row.problem.as_deref().unwrap_or("pass"));
    }
    out
}

#[derive(clap::Args, Debug)]
pub struct Args {
    /// folder of the libraries, scaledlib_hd__CORNER.lib
    #[arg(long)]
    pub lib: PathBuf,
    /// folder of the reports, KIND.CORNER.md
    #[arg(long)]
    pub reports: PathBuf,
}

pub fn run(args: Args) -> Result<()> {
    let rows = check_reports(&args.lib, &args.reports)?;
    print!("{}", table(&rows));
    let problems: Vec<String> = rows
        .iter()
        .filter_map(|row| row.problem.as_ref().map(|problem| format!("{}: {problem}", row.report)))
        .collect();
    if !problems.is_empty() {
        bail!("{} of {} reports in {} do not stand for the libraries in {}:\n{}", problems.len(), rows.len(), args.reports.display(), args.lib.display(), problems.join("\n"));
    }
    println!("every report in {} names the present sha256 of its library in {}, passes and judges every cell of its kind", args.reports.display(), args.lib.display());
    Ok(())
}
