use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::threestate::{Edge, EdgeThresholds, Measured, Stimulus, Testbench, Thresholds, bench_subcircuit, read_testbench, run_subcircuit};
use super::Setup;
use crate::characterise::{self, CellResult};
use crate::config::Corner;
use crate::liberty::Conventions;

pub const BOUND_PCT: f64 = 0.5;

/// What a row compares with the reference subcircuit's run.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Source {
    /// the sweep's own simulated value, stored in the result
    Sweep,
    /// a run of the netlist writer's subcircuit
    Written,
}

impl Source {
    pub fn words(self) -> &'static str {
        match self {
            Source::Sweep => "sweep",
            Source::Written => "netlist writer",
        }
    }
}

/// One fixed point of one sweep, with the sweep's values there and the run that repeats it.
#[derive(Debug, Clone)]
pub struct FixedPoint {
    pub related_pin: String,
    pub output: String,
    pub timing_type: String,
    pub edge: Edge,
    pub slew_ns: f64,
    pub index_pf: f64,
    pub delay_ns: f64,
    pub transition_ns: f64,
    pub stimulus: Stimulus,
}

impl FixedPoint {
    pub fn arc(&self) -> String {
        format!("{} to {}", self.related_pin, self.output)
    }

    fn same_sweep(&self, other: &FixedPoint) -> bool {
        self.related_pin == other.related_pin
            && self.output == other.output
            && self.timing_type == other.timing_type
            && self.edge == other.edge
    }

    pub fn tables(&self) -> [&'static str; 2] {
        match self.edge {
            Edge::Rise => ["cell_rise", "rise_transition"],
            Edge::Fall => ["cell_fall", "fall_transition"],
        }
    }
}

#[derive(Debug, Clone)]
pub struct Row {
    pub source: Source,
    pub arc: String,
    pub timing_type: String,
    pub table: String,
    pub slew_ns: f64,
    pub index_pf: f64,
    pub reference_ns: f64,
    pub compared_ns: f64,
}

impl Row {
    pub fn error_pct(&self) -> f64 {
        (self.compared_ns - self.reference_ns) / self.reference_ns.abs() * 100.0
    }

    pub fn passed(&self) -> bool {
        self.error_pct().abs() <= BOUND_PCT
    }

    /// A NaN error counts as the furthest.
    fn further_than(&self, other: &Row) -> bool {
        let error = self.error_pct().abs();
        error.is_nan() || (!other.error_pct().is_nan() && error > other.error_pct().abs())
    }
}

pub struct AgedReferenceReport {
    pub corner: String,
    pub cell: String,
    pub rows: Vec<Row>,
}

pub fn aged_reference(
    corner: &Corner,
    cell: &str,
    result: &CellResult,
    testbench: &Path,
    reference: &Path,
    written: &Path,
    run_dir: &Path,
) -> Result<AgedReferenceReport> {
    if !corner.is_aged() {
        bail!("corner {} is fresh, and the aged reference check compares aged subcircuits", corner.name);
    }
    if result.cell != cell || result.corner != corner.name {
        bail!("the results hold {} at {}, not {cell} at {}", result.cell, result.corner, corner.name);
    }
    let bench_text = std::fs::read_to_string(testbench)
        .with_context(|| format!("cannot read testbench {}", testbench.display()))?;
    let bench = read_testbench(&bench_text).with_context(|| format!("in {}", testbench.display()))?;
    let reference_subcircuit = bench_subcircuit(reference, cell, &bench, testbench)?;
    let written_subcircuit = bench_subcircuit(written, cell, &bench, testbench)?;
    let points = plan(result, &bench)?;

    let kit = crate::liberty::parse_file(&corner.kit_liberty()?)?;
    let thresholds = thresholds(&crate::liberty::conventions(&kit)?);
    let stimuli: Vec<Stimulus> = points.iter().map(|point| point.stimulus.clone()).collect();
    let reference_runs = run_subcircuit(corner, &thresholds, &reference_subcircuit, &bench, &stimuli, &run_dir.join("reference"), cell)?;
    let written_runs = run_subcircuit(corner, &thresholds, &written_subcircuit, &bench, &stimuli, &run_dir.join("written"), cell)?;

    Ok(judge(&corner.name, cell, rows(&points, &reference_runs, &written_runs)?))
}

/// The four fixed points of every sweep, each with its bench and the external load of its index.
pub fn plan(result: &CellResult, testbench: &Testbench) -> Result<Vec<FixedPoint>> {
    if result.sweeps.is_empty() {
        bail!("the results of {} at {} hold no sweep", result.cell, result.corner);
    }
    let mut used = vec![false; testbench.benches.len()];
    let mut points = Vec::new();
    for sweep in &result.sweeps {
        let edge = if sweep.output_rises { Edge::Rise } else { Edge::Fall };
        let arc = format!("{} to {} {} {}", sweep.related_pin, sweep.output, sweep.timing_type, edge.word());
        let [state] = sweep.states.as_slice() else {
            bail!("sweep {arc} has {} side states, and the check compares exactly one", sweep.states.len());
        };

        let matching: Vec<usize> = testbench
            .benches
            .iter()
            .enumerate()
            .filter(|(_, bench)| {
                bench.related_pin == sweep.related_pin
                    && bench.output == sweep.output
                    && bench.timing_type == sweep.timing_type
                    && bench.output_edge == edge
            })
            .map(|(index, _)| index)
            .collect();
        let [bench] = matching.as_slice() else {
            bail!("the testbench has {} benches for sweep {arc}, not one", matching.len());
        };
        if used[*bench] {
            bail!("the results hold two sweeps for bench {}", testbench.benches[*bench].name);
        }
        used[*bench] = true;

        let shape = |values: &[Vec<f64>]| values.len() == 2 && values.iter().all(|row| row.len() == 2);
        if sweep.fixed_1.len() != 2 || sweep.fixed_2.len() != 2 || !shape(&state.fixed_delay) || !shape(&state.fixed_transition) {
            bail!("sweep {arc} does not hold two by two fixed points");
        }
        if !(sweep.load_offset_pf >= 0.0 && sweep.load_offset_pf.is_finite()) {
            bail!("sweep {arc} has load offset {} pF", sweep.load_offset_pf);
        }
        for (i, slew_ns) in sweep.fixed_1.iter().enumerate() {
            for (j, index_pf) in sweep.fixed_2.iter().enumerate() {
                // the same load rule as the tables: the index less the output's own capacitance
                let external_pf = index_pf - sweep.load_offset_pf;
                if !(external_pf > 0.0) {
                    bail!("sweep {arc} has fixed index {index_pf} pF, not above its load offset {} pF", sweep.load_offset_pf);
                }
                points.push(FixedPoint {
                    related_pin: sweep.related_pin.clone(),
                    output: sweep.output.clone(),
                    timing_type: sweep.timing_type.clone(),
                    edge,
                    slew_ns: *slew_ns,
                    index_pf: *index_pf,
                    delay_ns: state.fixed_delay[i][j],
                    transition_ns: state.fixed_transition[i][j],
                    stimulus: Stimulus::loaded(*bench, *slew_ns, external_pf)
                        .expecting(state.fixed_delay[i][j], state.fixed_transition[i][j]),
                });
            }
        }
    }
    if let Some(unused) = used.iter().position(|used| !used) {
        bail!("the results hold no sweep for bench {} of the testbench", testbench.benches[unused].name);
    }
    Ok(points)
}

/// Rows of both sources, grouped by source, sweep and table.
pub fn rows(points: &[FixedPoint], reference: &[Measured], written: &[Measured]) -> Result<Vec<Row>> {
    if reference.len() != points.len() || written.len() != points.len() {
        bail!(
            "{} fixed points, {} reference runs and {} runs of the written netlist",
            points.len(),
            reference.len(),
            written.len()
        );
    }
    let mut sweeps = Vec::new();
    let mut start = 0;
    for sweep in points.chunk_by(|first, second| first.same_sweep(second)) {
        sweeps.push(start..start + sweep.len());
        start += sweep.len();
    }

    let mut rows = Vec::with_capacity(points.len() * 4);
    for source in [Source::Sweep, Source::Written] {
        for sweep in &sweeps {
            for (table, delay) in points[sweep.start].tables().into_iter().zip([true, false]) {
                let pick = |measured: &Measured| if delay { measured.delay_ns } else { measured.transition_ns };
                for at in sweep.clone() {
                    let point = &points[at];
                    let compared_ns = match (source, delay) {
                        (Source::Sweep, true) => point.delay_ns,
                        (Source::Sweep, false) => point.transition_ns,
                        (Source::Written, _) => pick(&written[at]),
                    };
                    rows.push(Row {
                        source,
                        arc: point.arc(),
                        timing_type: point.timing_type.clone(),
                        table: table.to_string(),
                        slew_ns: point.slew_ns,
                        index_pf: point.index_pf,
                        reference_ns: pick(&reference[at]),
                        compared_ns,
                    });
                }
            }
        }
    }
    Ok(rows)
}

pub fn judge(corner: &str, cell: &str, rows: Vec<Row>) -> AgedReferenceReport {
    AgedReferenceReport {
        corner: corner.to_string(),
        cell: cell.to_string(),
        rows,
    }
}

fn thresholds(conventions: &Conventions) -> Thresholds {
    let c = conventions;
    Thresholds {
        rise: EdgeThresholds {
            input_pct: c.input_threshold_pct_rise,
            output_pct: c.output_threshold_pct_rise,
            slew_lower_pct: c.slew_lower_threshold_pct_rise,
            slew_upper_pct: c.slew_upper_threshold_pct_rise,
        },
        fall: EdgeThresholds {
            input_pct: c.input_threshold_pct_fall,
            output_pct: c.output_threshold_pct_fall,
            slew_lower_pct: c.slew_lower_threshold_pct_fall,
            slew_upper_pct: c.slew_upper_threshold_pct_fall,
        },
    }
}

impl AgedReferenceReport {
    pub fn passed(&self) -> bool {
        !self.rows.is_empty() && self.rows.iter().all(Row::passed)
    }

    /// The row of each source, arc and table furthest from its reference, in the order the
    /// tables appear.
    pub fn worst(&self) -> Vec<&Row> {
        let mut worst: Vec<&Row> = Vec::new();
        for row in &self.rows {
            let group = worst.iter_mut().find(|known| {
                known.source == row.source && known.arc == row.arc && known.timing_type == row.timing_type && known.table == row.table
            });
            match group {
                Some(known) if row.further_than(known) => *known = row,
                Some(_) => {}
                None => worst.push(row),
            }
        }
        worst
    }

    pub fn misses(&self) -> Vec<String> {
        self.worst()
            .into_iter()
            .filter(|row| !row.passed())
            .map(|row| {
                format!(
                    "miss: {} {} {}, {} against the reference subcircuit, worst {:+.2}% at {:.4} ns, {:.6} pF (bound {}%)",
                    self.cell,
                    row.arc,
                    row.table,
                    row.source.words(),
                    row.error_pct(),
                    row.slew_ns,
                    row.index_pf,
                    BOUND_PCT
                )
            })
            .collect()
    }

    pub fn table(&self) -> String {
        let mut out = String::from(
            "| source | arc | table | slew (ns) | load index (pF) | reference (ns) | compared (ns) | error (%) |\n|---|---|---|---|---|---|---|---|\n",
        );
        for row in &self.rows {
            let _ = writeln!(
                out,
                "| {} | {} {} | {} | {:.5} | {:.6} | {:.5} | {:.5} | {:+.3} |",
                row.source.words(),
                row.arc,
                row.timing_type,
                row.table,
                row.slew_ns,
                row.index_pf,
                row.reference_ns,
                row.compared_ns,
                row.error_pct()
            );
        }
        let verdict = if self.passed() { "pass" } else { "fail" };
        match self.worst().into_iter().reduce(|worst, row| if row.further_than(worst) { row } else { worst }) {
            Some(row) => {
                let _ = writeln!(
                    out,
                    "\n{} at {}: {} rows, worst {} {} {} at {:+.3}% against {}% ({verdict}).",
                    self.cell,
                    self.corner,
                    self.rows.len(),
                    row.source.words(),
                    row.arc,
                    row.table,
                    row.error_pct(),
                    BOUND_PCT
                );
            }
            None => {
                let _ = writeln!(out, "\n{} at {}: no point was compared ({verdict}).", self.cell, self.corner);
            }
        }
        out
    }
}

#[derive(clap::Args, Debug)]
pub struct Args {
    /// aged corner of the results, as configured
    #[arg(long)]
    pub corner: String,
    /// cell, by full name
    #[arg(long)]
    pub cell: String,
    /// three-state testbench; default: tests/cases/threestate/CELL.sp
    #[arg(long)]
    pub testbench: Option<PathBuf>,
    /// typed aged subcircuit that both are judged against; default: tests/cases/aged/CORNER/CELL.sp
    #[arg(long)]
    pub reference: Option<PathBuf>,
    /// the netlist writer's aged subcircuit; default: BUILD/netlist/CORNER/CELL.sp
    #[arg(long)]
    pub written: Option<PathBuf>,
    #[command(flatten)]
    pub setup: Setup,
}

pub fn run(args: Args) -> Result<()> {
    let config = args.setup.load()?;
    let corner = config.corner(&args.corner)?;
    let cell = &args.cell;
    let build = &args.setup.build;
    let testbench = args.testbench.unwrap_or_else(|| Path::new("tests/cases/threestate").join(format!("{cell}.sp")));
    let reference = args.reference.unwrap_or_else(|| Path::new(super::TYPED_AGED).join(&corner.name).join(format!("{cell}.sp")));
    let written = args.written.unwrap_or_else(|| characterise::aged_netlist_dir(build, &corner.name).join(format!("{cell}.sp")));
    let result = characterise::load(build, &corner.name, cell)?;
    let dir = build.join("checks").join("aged-reference").join(&corner.name).join(cell);
    let report = aged_reference(corner, cell, &result, &testbench, &reference, &written, &dir)?;
    println!("{}", report.table());
    let misses = report.misses();
    for miss in &misses {
        println!("{miss}");
    }
    if !report.passed() {
        bail!("aged reference of {cell} at {}: {} tables miss", corner.name, misses.len());
    }
    Ok(())
}
