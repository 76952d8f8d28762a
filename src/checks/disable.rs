use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::reports::{self, Kind, Tally, Target};
use super::scan;
use crate::characterise::{self, disable::DisableEdge, disable::DisableResult, disable::SECOND_NS, disable::SECOND_PCT, disable::SecondEdge, disable::SecondReport, disable::SecondRow};
use crate::config::Corner;
use crate::liberty::Table;

#[derive(clap::Args, Debug)]
pub struct Args {
    #[command(flatten)]
    pub target: Target,
    /// folder of the hand-written testbenches, one CELL.sp per cell
    #[arg(long, default_value = "tests/cases/disable")]
    pub testbenches: PathBuf,
    /// judge the library's disable tables alone, with the arcs and the smallest and largest slew read from the library and no results read from BUILD/results/CORNER/
    #[arg(long)]
    pub library_only: bool,
}

/// One cell_rise (0 to Z) or cell_fall (1 to Z) table of a three_state_disable group.
#[derive(Debug, Clone)]
pub struct DisableTable {
    pub pin: String,
    pub related_pin: String,
    pub output_rises: bool,
    /// every timing_sense of the group, as written
    pub timing_sense: Vec<String>,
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

    /// The edge to simulate, with the enable pin's disabling edge from the group's timing_sense:
    /// positive_unate where the pin's rise disables the output, negative_unate where its fall does.
    pub fn edge(&self) -> Result<DisableEdge> {
        let input_rises = match self.timing_sense.as_slice() {
            [sense] if sense == "positive_unate" => true,
            [sense] if sense == "negative_unate" => false,
            senses => bail!("the three_state_disable group of {} has timing_sense {:?}, so the disabling edge of {} is not known", self.describe(), senses, self.related_pin),
        };
        Ok(DisableEdge { related_pin: self.related_pin.clone(), output: self.pin.clone(), output_rises: self.output_rises, input_rises })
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
            let timing_sense: Vec<String> =
                timing_level.attributes.iter().filter(|(name, _)| *name == "timing_sense").map(|(_, value)| value.trim_matches('"').trim().to_string()).collect();
            let before = tables.len();
            for group in timing_level.groups.iter().filter(|group| matches!(group.kind, "cell_rise" | "cell_fall")) {
                let found = DisableTable {
                    pin: pin_name.clone(),
                    related_pin: related_pin.to_string(),
                    output_rises: group.kind == "cell_rise",
                    timing_sense: timing_sense.clone(),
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

/// The least and the greatest slew in the index_1 of any of the tables, at which the
/// library-only form simulates every edge. Every table must hold both.
pub fn compared_slews(tables: &[DisableTable]) -> Result<[f64; 2]> {
    for table in tables {
        if let Some(slew) = table.table.index_1.iter().find(|slew| !(**slew > 0.0 && slew.is_finite())) {
            bail!("{} has a slew of {slew} ns in index_1", table.describe());
        }
    }
    characterise::disable::slew_ends(tables.iter().flat_map(|table| table.table.index_1.iter().copied())).context("in the three_state_disable tables")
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
        self.compared().library_error_ns()
    }

    pub fn library_passed(&self) -> bool {
        self.compared().library_passed()
    }

    pub fn passed(&self) -> bool {
        self.compared().passed()
    }

    /// The row as reported, with the sweep's run beside the library.
    pub fn compared(&self) -> Compared {
        Compared {
            related_pin: self.related_pin.clone(),
            output: self.output.clone(),
            second: self.second.second(),
            library_ns: self.library_ns,
            sweep: Some(SweepRun { delay_ns: self.second.delay_ns, on_resistance_ohm: self.second.on_resistance_ohm }),
        }
    }
}

/// The sweep's run of an edge at the slew of the second simulation.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SweepRun {
    pub delay_ns: f64,
    pub on_resistance_ohm: f64,
}

/// One edge as judged: the library's delay and, in the results form, the sweep's, each against the
/// second simulation at the same slew.
#[derive(Debug, Clone)]
pub struct Compared {
    pub related_pin: String,
    pub output: String,
    pub second: SecondEdge,
    pub library_ns: f64,
    /// None in the library-only form, which reads no results
    pub sweep: Option<SweepRun>,
}

impl Compared {
    pub fn library_error_ns(&self) -> f64 {
        self.second.error_ns(self.library_ns)
    }

    pub fn library_passed(&self) -> bool {
        self.second.agrees(self.library_ns)
    }

    pub fn sweep_passed(&self) -> bool {
        self.sweep.is_none_or(|sweep| self.second.agrees(sweep.delay_ns))
    }

    pub fn passed(&self) -> bool {
        self.library_passed() && self.sweep_passed()
    }

    fn arc(&self) -> String {
        format!("{} to {}, {}", self.related_pin, self.output, edge_words(self.second.output_rises))
    }

    /// Each delay compared with the second simulation, by its source.
    fn delays(&self) -> Vec<(&'static str, f64)> {
        let mut delays = vec![("library", self.library_ns)];
        delays.extend(self.sweep.map(|sweep| ("sweep", sweep.delay_ns)));
        delays
    }
}

/// Pairs each row of the second simulation with its run and with the library's table of that
/// edge at the row's slew. Every disable table of the cell in the library must be compared.
pub fn against_library(report: &SecondReport, runs: &[DisableResult], tables: &[DisableTable]) -> Result<Vec<DisableRow>> {
    let slews = &report.slews;
    if runs.is_empty() || slews.is_empty() || report.rows.len() != runs.len() * slews.len() {
        bail!("{}: {} rows of the second simulation for {} disable runs at {} slews", report.cell, report.rows.len(), runs.len(), slews.len());
    }
    let mut rows = Vec::new();
    let mut compared = vec![false; tables.len()];
    for (seconds, run) in report.rows.chunks(slews.len()).zip(runs) {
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
        for (second, slew) in seconds.iter().zip(slews) {
            if second.output_rises != run.output_rises {
                bail!("{}: the second simulation's {} row is paired with the run of {}", report.cell, edge_words(second.output_rises), edge_words(run.output_rises));
            }
            if second.slew_ns != *slew {
                bail!("{}: the second simulation's row of {} at {} ns stands where its row at {slew} ns belongs", report.cell, edge_words(run.output_rises), second.slew_ns);
            }
            let library_ns = tables[index].delay_at(second.slew_ns).with_context(|| format!("in {}", report.cell))?;
            rows.push(DisableRow { related_pin: run.related_pin.clone(), output: run.output.clone(), second: second.clone(), library_ns });
        }
    }
    let left: Vec<String> = tables.iter().zip(&compared).filter(|(_, done)| !**done).map(|(table, _)| table.describe()).collect();
    if !left.is_empty() {
        bail!("{} has library disable tables with no disable run in the results: {}", report.cell, left.join(", "));
    }
    Ok(rows)
}

/// The library-only form: the edge of every table simulated again at the least and the greatest
/// slew of the tables, and the library's delays there compared with it. The library's delays are
/// read before anything is simulated.
pub fn library_only(cell: &str, tables: &[DisableTable], corner: &Corner, build: &Path, testbench: &Path) -> Result<Vec<Compared>> {
    // no sweep run stands for a missing edge here, so each group must hold both
    for table in tables {
        let twin = tables.iter().any(|other| other.pin == table.pin && other.related_pin == table.related_pin && other.output_rises != table.output_rises);
        if !twin {
            bail!("{cell} has the three_state_disable table {} and not its {}", table.describe(), edge_words(!table.output_rises));
        }
    }
    let slews = compared_slews(tables).with_context(|| format!("in {cell}"))?;
    let edges = tables.iter().map(DisableTable::edge).collect::<Result<Vec<_>>>()?;
    let library = tables
        .iter()
        .flat_map(|table| slews.iter().map(move |slew| table.delay_at(*slew)))
        .collect::<Result<Vec<_>>>()
        .with_context(|| format!("in {cell}"))?;
    let seconds = characterise::disable::check_library(cell, &edges, &slews, corner, build, testbench)?;
    if seconds.len() != library.len() {
        bail!("{cell}: the second simulation gave {} figures for {} library delays", seconds.len(), library.len());
    }
    Ok(tables
        .iter()
        .flat_map(|table| slews.iter().map(move |_| table))
        .zip(library)
        .zip(seconds)
        .map(|((table, library_ns), second)| Compared { related_pin: table.related_pin.clone(), output: table.pin.clone(), second, library_ns, sweep: None })
        .collect())
}

/// The comparison furthest over its bound, library or sweep against the second simulation, as
/// error over allowed error, and that comparison in words.
pub fn worst_row(rows: &[DisableRow]) -> (f64, String) {
    worst_compared(&rows.iter().map(DisableRow::compared).collect::<Vec<_>>())
}

pub fn worst_compared(rows: &[Compared]) -> (f64, String) {
    let mut ratios = Vec::new();
    let mut figures = Vec::new();
    for row in rows {
        let second = &row.second;
        let allowed = second.allowed_ns();
        for (source, value) in row.delays() {
            let error = second.error_ns(value);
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

/// The report's table of a cell. The sweep's columns are shown in the results form alone.
pub fn table(cell: &str, corner: &str, rows: &[Compared]) -> String {
    let with_sweep = rows.first().is_some_and(|row| row.sweep.is_some());
    let line = |cells: Vec<String>| format!("| {} |\n", cells.join(" | "));
    let mut header: Vec<String> = ["cell", "corner", "arc and edge", "slew (ns)"].map(String::from).to_vec();
    if with_sweep {
        header.push("R_on sweep (ohm)".into());
    }
    header.extend(["R_on op (ohm)", "resistor (ohm)", "settled (V)", "library (ps)"].map(String::from));
    if with_sweep {
        header.push("sweep (ps)".into());
    }
    header.extend(["second (ps)", "library error (ps)", "library error (%)"].map(String::from));
    if with_sweep {
        header.extend(["sweep error (ps)", "sweep error (%)"].map(String::from));
    }
    header.push("result".into());
    let mut out = line(header.clone());
    out.push_str(&line(vec!["---".to_string(); header.len()]).replace(' ', ""));

    for row in rows {
        let second = &row.second;
        let percent = |error: f64| format!("{:+.2}", error / second.second_ns.abs() * 100.0);
        let mut cells = vec![cell.to_string(), corner.to_string(), row.arc(), second.slew_ns.to_string()];
        cells.extend(row.sweep.map(|sweep| format!("{:.1}", sweep.on_resistance_ohm)));
        cells.extend([
            format!("{:.1}", second.second_on_ohm),
            format!("{:.1}", second.second_resistor_ohm),
            format!("{:.4}", second.second_settled_v),
            format!("{:.2}", row.library_ns * 1e3),
        ]);
        cells.extend(row.sweep.map(|sweep| format!("{:.2}", sweep.delay_ns * 1e3)));
        cells.extend([format!("{:.2}", second.second_ns * 1e3), format!("{:+.2}", row.library_error_ns() * 1e3), percent(row.library_error_ns())]);
        if let Some(sweep) = row.sweep {
            let error = second.error_ns(sweep.delay_ns);
            cells.extend([format!("{:+.2}", error * 1e3), percent(error)]);
        }
        cells.push(if row.passed() { "pass" } else { "miss" }.to_string());
        out.push_str(&line(cells));
    }
    if !rows.iter().all(Compared::passed) {
        out.push('\n');
    }
    for row in rows {
        let second = &row.second;
        for (source, value) in row.delays() {
            if !second.agrees(value) {
                let _ = writeln!(out, "miss: {source} {} at {} ns is {:.2} ps, and the second simulation gives {:.2} ps", row.arc(), second.slew_ns, value * 1e3, second.second_ns * 1e3);
            }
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
        let judged = library_tables(&judging.library.text, corner, cell).with_context(|| format!("in {}", judging.library.file)).and_then(|tables| {
            if args.library_only {
                return library_only(cell, &tables, corner, build, &testbench);
            }
            let result = characterise::load(build, &corner.name, cell)?;
            let second = characterise::disable::check_results(&result, corner, build, &testbench)?;
            Ok(against_library(&second, &result.disable, &tables)?.iter().map(DisableRow::compared).collect())
        });
        match judged {
            Ok(rows) => {
                let (ratio, worst) = worst_compared(&rows);
                let passed = !rows.is_empty() && rows.iter().all(Compared::passed);
                let section = format!("Testbench {}.\n\n{}", testbench.display(), table(cell, &corner.name, &rows));
                tally.judged(cell, ratio, worst, passed, &section);
            }
            Err(error) => tally.not_judged(cell, &error),
        }
    }
    let bound = format!("within {SECOND_PCT}% or {} ps", SECOND_NS * 1e3);
    let method = if args.library_only {
        let convention = characterise::disable::Convention::default();
        format!(
            "The library's cell_rise (0 to Z) and cell_fall (1 to Z) of every three_state_disable group of each cell, at the smallest and at the largest slew of those tables (which every table of the cell must hold), are compared with a second simulation of the same edge from the cell's hand-written testbench, {bound}, with the resistor at {} times the on-resistance and the delay ended {}% of VDD from the settled level. No sweep results are read, so the sweep's columns are left out, and this run judges the library's delays alone. The comparison of the sweep's delays belongs to the report of this check that `make libs` writes from its results for the library it wrote, and is not made here for the library given.",
            convention.multiple, convention.threshold_pct
        )
    } else {
        format!(
            "Each cell's disable runs in {} at the smallest and at the largest slew of the runs are simulated again with the cell's hand-written testbench, and the sweep's delay and the library's cell_rise (0 to Z) and cell_fall (1 to Z) of every three_state_disable group at each of those slews are compared with the second simulation, {bound}.",
            build.join("results").join(&corner.name).display()
        )
    };
    tally.finish(&judging, method, args.target.report.as_deref())
}
