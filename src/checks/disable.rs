use std::fmt::Write as _;
use std::path::PathBuf;

use anyhow::{Context, Result, bail};

use super::reports::{self, Kind, Tally, Target};
use super::scan;
use crate::characterise::{self, disable::DisableResult, disable::SECOND_NS, disable::SECOND_PCT, disable::SecondReport, disable::SecondRow};
use crate::config::Corner;
use crate::liberty::Table;

#[derive(clap::Args, Debug)]
pub struct Args {
    #[command(flatten)]
    pub target: Target,
    /// folder of the hand-written testbenches, one CELL.sp per cell
    #[arg(long, default_value = "tests/cases/disable")]
    pub testbenches: PathBuf,
}

/// One cell_rise (0 to Z) or cell_fall (1 to Z) table of a three_state_disable group.
#[derive(Debug, Clone)]
pub struct DisableTable {
    pub pin: String,
    pub related_pin: String,
    pub output_rises: bool,
    pub table: Table,
}

impl DisableTable {
    pub fn describe(&self) -> String {
        format!("{} to {}, {}", self.related_pin, self.pin, edge_words(self.output_rises))
    }

    /// The delay of the row at one slew, which must hold that value at every load.
    pub fn delay_at(&self, slew_ns: f64) -> Result<f64> {
        // index_1 is written with ten significant digits
        let index = self
            .table
            .index_1
            .iter()
            .position(|slew| (slew - slew_ns).abs() <= 1e-9 * slew_ns.abs())
            .with_context(|| format!("{} has no slew {slew_ns} ns in index_1 {:?}", self.describe(), self.table.index_1))?;
        let row = &self.table.values[index];
        let first = *row.first().with_context(|| format!("{} has an empty row at {slew_ns} ns", self.describe()))?;
        if let Some(other) = row.iter().find(|value| **value != first) {
            bail!("{} at {slew_ns} ns is {first} ns at the first load and {other} ns at another, not flat in load", self.describe());
        }
        Ok(first)
    }
}

pub fn edge_words(output_rises: bool) -> &'static str {
    if output_rises { "0 to Z (cell_rise)" } else { "1 to Z (cell_fall)" }
}

/// Every cell_rise and cell_fall table of the three_state_disable groups of a cell, in ns.
pub fn library_tables(text: &str, corner: &Corner, cell: &str) -> Result<Vec<DisableTable>> {
    let text = scan::strip_comments(text)?;
    let library = scan::library(&text)?;
    let top = scan::level(library.body)?;
    scan::check_corner(&top, corner)?;
    scan::check_time_unit(&top)?;
    let cell_level = scan::one_cell(&top, cell)?;

    let mut tables: Vec<DisableTable> = Vec::new();
    for pin in cell_level.groups.iter().filter(|group| group.kind == "pin") {
        let [pin_name] = pin.args.as_slice() else {
            bail!("cell {cell} has a pin group with {} names", pin.args.len());
        };
        for timing in scan::level(pin.body)?.groups.iter().filter(|group| group.kind == "timing") {
            let timing_level = scan::level(timing.body)?;
            let place = format!("a timing group of pin {pin_name} of {cell}");
            let kind = timing_level.attributes.iter().find(|(name, _)| *name == "timing_type").map(|(_, value)| value.trim_matches('"').trim());
            if kind != Some("three_state_disable") {
                continue;
            }
            let related = scan::single(&timing_level.attributes, "related_pin", &place)?.trim_matches('"').trim();
            let [related_pin] = related.split_whitespace().collect::<Vec<_>>()[..] else {
                bail!("the three_state_disable group of pin {pin_name} of {cell} is related to '{related}', not to one pin");
            };
            let before = tables.len();
            for group in timing_level.groups.iter().filter(|group| matches!(group.kind, "cell_rise" | "cell_fall")) {
                let found = DisableTable {
                    pin: pin_name.clone(),
                    related_pin: related_pin.to_string(),
                    output_rises: group.kind == "cell_rise",
                    table: scan::table(group.body).with_context(|| format!("{} {related_pin} to {pin_name} of {cell}", group.kind))?,
                };
                if tables.iter().any(|known| known.describe() == found.describe()) {
                    bail!("cell {cell} has {} in two three_state_disable tables", found.describe());
                }
                tables.push(found);
            }
            if tables.len() == before {
                bail!("the three_state_disable group {related_pin} to {pin_name} of {cell} holds no cell_rise or cell_fall");
            }
        }
    }
    if tables.is_empty() {
        bail!("cell {cell} has no three_state_disable group");
    }
    Ok(tables)
}

/// A second simulation row with the library's delay at the same slew.
#[derive(Debug, Clone)]
pub struct DisableRow {
    pub related_pin: String,
    pub output: String,
    pub second: SecondRow,
    pub library_ns: f64,
}

impl DisableRow {
    pub fn library_error_ns(&self) -> f64 {
        self.library_ns - self.second.second_ns
    }

    pub fn library_passed(&self) -> bool {
        self.library_error_ns().abs() <= self.second.allowed_ns()
    }

    pub fn passed(&self) -> bool {
        self.second.passed() && self.library_passed()
    }

    fn arc(&self) -> String {
        format!("{} to {}, {}", self.related_pin, self.output, edge_words(self.second.output_rises))
    }
}

/// Pairs each row of the second simulation with its run and with the library's table of that
/// edge. Every disable table of the cell in the library must be compared.
pub fn against_library(report: &SecondReport, runs: &[DisableResult], tables: &[DisableTable]) -> Result<Vec<DisableRow>> {
    if report.rows.len() != runs.len() {
        bail!("{}: {} rows of the second simulation for {} disable runs", report.cell, report.rows.len(), runs.len());
    }
    let mut rows = Vec::new();
    let mut compared = vec![false; tables.len()];
    for (second, run) in report.rows.iter().zip(runs) {
        if second.output_rises != run.output_rises {
            bail!("{}: the second simulation's {} row is paired with the run of {}", report.cell, edge_words(second.output_rises), edge_words(run.output_rises));
        }
        let matching: Vec<usize> = (0..tables.len())
            .filter(|&index| {
                let table = &tables[index];
                table.pin == run.output && table.related_pin == run.related_pin && table.output_rises == run.output_rises
            })
            .collect();
        let [index] = matching[..] else {
            bail!(
                "the library has {} three_state_disable tables of {} {} to {}, {}, not one",
                matching.len(),
                report.cell,
                run.related_pin,
                run.output,
                edge_words(run.output_rises)
            );
        };
        compared[index] = true;
        let library_ns = tables[index].delay_at(second.slew_ns).with_context(|| format!("in {}", report.cell))?;
        rows.push(DisableRow { related_pin: run.related_pin.clone(), output: run.output.clone(), second: second.clone(), library_ns });
    }
    let left: Vec<String> = tables.iter().zip(&compared).filter(|(_, done)| !**done).map(|(table, _)| table.describe()).collect();
    if !left.is_empty() {
        bail!("{} has library disable tables with no disable run in the results: {}", report.cell, left.join(", "));
    }
    Ok(rows)
}

/// The comparison furthest over its bound, library or sweep against the second simulation, as
/// error over allowed error, and that comparison in words.
pub fn worst_row(rows: &[DisableRow]) -> (f64, String) {
    let mut ratios = Vec::new();
    let mut figures = Vec::new();
    for row in rows {
        let second = &row.second;
        let allowed = second.allowed_ns();
        for (source, value, error) in [("library", row.library_ns, row.library_error_ns()), ("sweep", second.delay_ns, second.error_ns())] {
            ratios.push(error.abs() / allowed);
            figures.push(format!(
                "{source} {} at {} ns: {:.2} ps against the second simulation's {:.2} ps, {:+.2} ps ({:+.2}%, allowed {:.2} ps)",
                row.arc(),
                second.slew_ns,
                value * 1e3,
                second.second_ns * 1e3,
                error * 1e3,
                error / second.second_ns.abs() * 100.0,
                allowed * 1e3
            ));
        }
    }
    match reports::worst_index(&ratios) {
        Some(index) => (ratios[index], figures.swap_remove(index)),
        None => (f64::NAN, "no edge was compared".to_string()),
    }
}

pub fn table(cell: &str, corner: &str, rows: &[DisableRow]) -> String {
    let mut out = String::from(
        "| cell | corner | arc and edge | slew (ns) | R_on sweep (ohm) | R_on op (ohm) | resistor (ohm) | settled (V) | library (ps) | sweep (ps) | second (ps) | library error (ps) | library error (%) | sweep error (ps) | sweep error (%) | result |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for row in rows {
        let second = &row.second;
        let _ = writeln!(
            out,
            "| {cell} | {corner} | {} | {} | {:.1} | {:.1} | {:.1} | {:.4} | {:.2} | {:.2} | {:.2} | {:+.2} | {:+.2} | {:+.2} | {:+.2} | {} |",
            row.arc(),
            second.slew_ns,
            second.on_resistance_ohm,
            second.second_on_ohm,
            second.second_resistor_ohm,
            second.second_settled_v,
            row.library_ns * 1e3,
            second.delay_ns * 1e3,
            second.second_ns * 1e3,
            row.library_error_ns() * 1e3,
            row.library_error_ns() / second.second_ns.abs() * 100.0,
            second.error_ns() * 1e3,
            second.error_ns() / second.second_ns.abs() * 100.0,
            if row.passed() { "pass" } else { "miss" }
        );
    }
    if !rows.iter().all(DisableRow::passed) {
        out.push('\n');
    }
    for row in rows {
        let second = &row.second;
        if !row.library_passed() {
            let _ = writeln!(out, "miss: library {} at {} ns is {:.2} ps, and the second simulation gives {:.2} ps", row.arc(), second.slew_ns, row.library_ns * 1e3, second.second_ns * 1e3);
        }
        if !second.passed() {
            let _ = writeln!(out, "miss: sweep {} at {} ns is {:.2} ps, and the second simulation gives {:.2} ps", row.arc(), second.slew_ns, second.delay_ns * 1e3, second.second_ns * 1e3);
        }
    }
    out
}

pub fn run(args: Args) -> Result<()> {
    let config = args.target.setup.load()?;
    let judging = args.target.start(Kind::Disable, &config)?;
    let corner = judging.corner;
    let build = &args.target.setup.build;
    let mut tally = Tally::default();
    for cell in &judging.cells {
        let testbench = args.testbenches.join(format!("{cell}.sp"));
        let judged = library_tables(&judging.library.text, corner, cell)
            .with_context(|| format!("in {}", judging.library.file))
            .and_then(|tables| {
                let result = characterise::load(build, &corner.name, cell)?;
                let second = characterise::disable::check_results(&result, corner, build, &testbench)?;
                against_library(&second, &result.disable, &tables)
            });
        match judged {
            Ok(rows) => {
                let (ratio, worst) = worst_row(&rows);
                let passed = !rows.is_empty() && rows.iter().all(DisableRow::passed);
                let section = format!("Testbench {}.\n\n{}", testbench.display(), table(cell, &corner.name, &rows));
                tally.judged(cell, ratio, worst, passed, &section);
            }
            Err(error) => tally.not_judged(cell, &error),
        }
    }
    let method = format!(
        "Each cell's disable runs in {} at their smallest slew are simulated again with the cell's hand-written testbench, and the sweep's delay and the library's cell_rise (0 to Z) and cell_fall (1 to Z) of every three_state_disable group at that slew are each compared with the second simulation, within {SECOND_PCT}% or {} ps.",
        build.join("results").join(&corner.name).display(),
        SECOND_NS * 1e3
    );
    tally.finish(&judging, method, args.target.report.as_deref())
}
