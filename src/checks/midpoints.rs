use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use super::fixed_points::{Timing, check_condition, same_levels, slowest, timings_of};
use super::reports::{AgedNetlists, Kind, Tally, Target};
use super::scan::{self, Level};
use crate::cell::{CellModel, parse_condition, read_kit_subckt};
use crate::characterise::disable::{self, Convention};
use crate::characterise::sweep::{self, Bench, ListedPoint, Measure, PROCESS_DEVICE_POINTS, Sweep};
use crate::characterise::write_kit_subckt;
use crate::config::Corner;
use crate::liberty::{Conventions, Group, Table};

pub const BOUND_PCT: f64 = 5.0;
pub const BOUND_NS: f64 = 0.002;

/// The middle of every interval of an index.
pub fn midpoints(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect()
}

/// The slews of the check: the middle of the middle inner interval and of the last interval.
pub fn check_slews(index: &[f64]) -> Result<[f64; 2]> {
    let intervals = index.len().saturating_sub(1);
    if intervals < 3 {
        bail!("a slew index of {} points has no inner interval apart from its first and last", index.len());
    }
    let inner = intervals / 2;
    Ok([0.5 * (index[inner] + index[inner + 1]), 0.5 * (index[intervals - 1] + index[intervals])])
}

/// One point of one written table against its direct run.
#[derive(Debug, Clone, PartialEq)]
pub struct MidRow {
    /// related pin, output, timing type, timing sense and the `when` of a conditional group
    pub arc: String,
    pub table: String,
    pub slew_ns: f64,
    pub index_pf: f64,
    /// the external load of the run, the index less the output's own capacitance of the edge
    pub capacitor_pf: f64,
    pub spice_ns: f64,
    pub table_ns: f64,
}

impl MidRow {
    pub fn error_ns(&self) -> f64 {
        self.table_ns - self.spice_ns
    }

    pub fn allowed_ns(&self) -> f64 {
        (self.spice_ns.abs() * BOUND_PCT / 100.0).max(BOUND_NS)
    }

    pub fn error_pct(&self) -> f64 {
        100.0 * self.error_ns() / self.spice_ns.abs()
    }

    /// error over allowed error, NaN when the point has no figure
    pub fn ratio(&self) -> f64 {
        self.error_ns().abs() / self.allowed_ns()
    }

    pub fn passed(&self) -> bool {
        self.ratio() <= 1.0
    }

    fn place(&self) -> String {
        format!("{} {} at {:.5} ns, {:.6} pF", self.arc, self.table, self.slew_ns, self.index_pf)
    }

    fn figure(&self) -> String {
        format!(
            "{}: {:+.2}% ({:+.2} ps, allowed {:.2} ps, {:.2} times)",
            self.place(),
            self.error_pct(),
            self.error_ns() * 1e3,
            self.allowed_ns() * 1e3,
            self.ratio()
        )
    }
}

/// The row furthest over its own bound, the first on a tie; a row without a figure is the worst.
pub fn worst_row(rows: &[MidRow]) -> Option<&MidRow> {
    let mut worst: Option<&MidRow> = None;
    for row in rows {
        let ratio = row.ratio();
        if ratio.is_nan() {
            return Some(row);
        }
        if worst.is_none_or(|known| ratio > known.ratio()) {
            worst = Some(row);
        }
    }
    worst
}

/// A written table to judge: its sweep, the side state it holds, and whether it is a delay.
struct Judged {
    arc: String,
    name: String,
    table: Table,
    sweep: usize,
    /// None for a group without when, which holds the slowest side state
    state: Option<usize>,
    delay: bool,
}

/// A disable delay table, flat in load, with its disable sweep.
struct DisableJudged {
    arc: String,
    name: String,
    table: Table,
    sweep: usize,
}

/// What the check found for one cell.
pub struct CellMidpoints {
    pub rows: Vec<MidRow>,
    /// each table's name and its number of points, in the order judged
    pub tables: Vec<(String, String, usize)>,
}

impl CellMidpoints {
    pub fn passed(&self) -> bool {
        !self.rows.is_empty() && self.rows.iter().all(MidRow::passed)
    }

    pub fn worst(&self) -> Option<&MidRow> {
        worst_row(&self.rows)
    }

    /// One line per table with its worst point, then one miss line per point over its bound.
    pub fn section(&self, circuit: &str) -> String {
        let mut out = format!("Simulated on {circuit}.\n\n");
        out.push_str(
            "| arc | table | points | worst slew (ns) | index (pF) | capacitor (pF) | ngspice (ns) | table (ns) | error (ps) | error (%) | result |\n|---|---|---|---|---|---|---|---|---|---|---|\n",
        );
        for (arc, table, count) in &self.tables {
            let rows: Vec<MidRow> = self.rows.iter().filter(|row| row.arc == *arc && row.table == *table).cloned().collect();
            let Some(row) = worst_row(&rows) else { continue };
            let _ = writeln!(
                out,
                "| {arc} | {table} | {count} | {:.5} | {:.6} | {:.6} | {:.5} | {:.5} | {:+.2} | {:+.2} | {} |",
                row.slew_ns,
                row.index_pf,
                row.capacitor_pf,
                row.spice_ns,
                row.table_ns,
                row.error_ns() * 1e3,
                row.error_pct(),
                if rows.iter().all(MidRow::passed) { "pass" } else { "miss" }
            );
        }
        let misses: Vec<&MidRow> = self.rows.iter().filter(|row| !row.passed()).collect();
        if !misses.is_empty() {
            out.push('\n');
        }
        for row in misses {
            let _ = writeln!(
                out,
                "miss: {} (capacitor {:.6} pF): ngspice {:.2} ps, table {:.2} ps, {:+.2} ps, {:.2} times the allowed error",
                row.place(),
                row.capacitor_pf,
                row.spice_ns * 1e3,
                row.table_ns * 1e3,
                row.error_ns() * 1e3,
                row.ratio()
            );
        }
        out
    }
}

/// The check of one cell: every delay and transition table of its timing groups at the middle
/// of each load interval, at the middle of its last and of its middle slew interval.
pub struct CellCase<'a> {
    pub corner: &'a Corner,
    pub kit: &'a Group,
    pub conventions: &'a Conventions,
    pub library: &'a str,
    pub cell: &'a str,
    /// the aged subcircuit at an aged corner, else None for the kit's
    pub subcircuit: Option<&'a Path>,
    pub run_dir: &'a Path,
    pub jobs: usize,
}

pub fn judge_cell(case: &CellCase) -> Result<CellMidpoints> {
    let cell = case.cell;
    let text = scan::strip_comments(case.library)?;
    let library = scan::library(&text)?;
    let top = scan::level(library.body)?;
    scan::check_corner(&top, case.corner)?;
    scan::check_time_unit(&top)?;
    scan::check_load_unit(&top)?;
    let level = scan::one_cell(&top, cell)?;
    let (pins, timings) = timings_of(cell, &level)?;
    for timing in &timings {
        check_condition(cell, &pins, timing)?;
    }

    let model = CellModel::from_subckt(read_kit_subckt(cell)?)?;
    let subckt = match case.subcircuit {
        Some(path) => path.to_path_buf(),
        None => write_kit_subckt(cell, &case.run_dir.join("netlist"))?,
    };
    let bench = Bench { corner: case.corner, conventions: case.conventions, subckt: &subckt, ports: &model.subckt.ports };

    // the sweeps of the cell, a three-state output offset by its own capacitance of each edge
    let own = match model.three_state {
        Some(_) => Some(output_capacitance(&level, &model.output, cell)?),
        None => None,
    };
    let mut sweeps = sweep::plan(&model, case.kit)?;
    for sweep in &mut sweeps {
        if let Some((rise, fall)) = own {
            sweep.load_offset_pf = if sweep.output_rises { rise } else { fall };
        }
    }
    let disable_sweeps = disable::plan(&model, case.kit)?;

    let (judged, disabled) = pick_tables(cell, &timings, &sweeps, &disable_sweeps)?;

    // the points of each sweep, every side state where a group takes the slowest
    let mut requests: Vec<Vec<ListedPoint>> = vec![Vec::new(); sweeps.len()];
    for table in &judged {
        let sweep = &sweeps[table.sweep];
        let states: Vec<usize> = match table.state {
            Some(state) => vec![state],
            None => (0..sweep.states.len()).collect(),
        };
        for (slew_ns, index_pf) in table_points(&table.table)? {
            if index_pf - sweep.load_offset_pf <= 0.0 {
                bail!("{} {} has index {index_pf} pF, not above the output's own {} pF", table.arc, table.name, sweep.load_offset_pf);
            }
            for &state in &states {
                let point = ListedPoint { state, slew_ns, load_pf: index_pf };
                if !requests[table.sweep].contains(&point) {
                    requests[table.sweep].push(point);
                }
            }
        }
    }
    let measured = run_requests(&sweeps, &requests, model.subckt.devices.len(), &bench, case.run_dir, case.jobs)?;

    let mut rows = Vec::new();
    let mut tables = Vec::new();
    for table in &judged {
        let sweep = &sweeps[table.sweep];
        let points = table_points(&table.table)?;
        tables.push((table.arc.clone(), table.name.clone(), points.len()));
        for (slew_ns, index_pf) in points {
            let at = |state: usize| -> Result<Measure> {
                let point = ListedPoint { state, slew_ns, load_pf: index_pf };
                let k = requests[table.sweep].iter().position(|p| *p == point).context("a point of a table was not simulated")?;
                Ok(measured[table.sweep][k])
            };
            let measure = match table.state {
                Some(state) => at(state)?,
                None => {
                    let all = (0..sweep.states.len()).map(at).collect::<Result<Vec<_>>>()?;
                    let delays: Vec<f64> = all.iter().map(|m| m.delay_ns).collect();
                    all[slowest(&delays).context("an arc with no side state")?]
                }
            };
            rows.push(MidRow {
                arc: table.arc.clone(),
                table: table.name.clone(),
                slew_ns,
                index_pf,
                capacitor_pf: index_pf - sweep.load_offset_pf,
                spice_ns: if table.delay { measure.delay_ns } else { measure.transition_ns },
                table_ns: table.table.interpolate(slew_ns, index_pf),
            });
        }
    }

    if !disabled.is_empty() {
        rows.extend(judge_disable(&disabled, &disable_sweeps, &bench, case.run_dir)?);
        for table in &disabled {
            let count = 2 * table.table.index_2.len().saturating_sub(1);
            tables.push((table.arc.clone(), table.name.clone(), count));
        }
    }
    if rows.is_empty() {
        bail!("{cell} holds no delay or transition table");
    }
    Ok(CellMidpoints { rows, tables })
}

/// The points of a table: each load interval's middle at the check's two slews.
fn table_points(table: &Table) -> Result<Vec<(f64, f64)>> {
    let slews = check_slews(&table.index_1)?;
    let loads = midpoints(&table.index_2);
    if loads.is_empty() {
        bail!("a load index of {} points has no interval", table.index_2.len());
    }
    Ok(slews.iter().flat_map(|slew| loads.iter().map(move |load| (*slew, *load))).collect())
}

/// The rise and fall capacitance of a three-state output, which its load index includes.
fn output_capacitance(level: &Level, output: &str, cell: &str) -> Result<(f64, f64)> {
    let pins: Vec<_> = level.groups.iter().filter(|group| group.kind == "pin" && group.args == [output]).collect();
    let [pin] = pins.as_slice() else {
        bail!("cell {cell} holds pin {output} {} times", pins.len());
    };
    let pin = scan::level(pin.body)?;
    let place = format!("pin {output} of {cell}");
    let read = |name: &str| -> Result<f64> {
        let value = scan::number(scan::single(&pin.attributes, name, &place)?, name)?;
        if !(value > 0.0) {
            bail!("{name} of {place} is {value}, not positive");
        }
        Ok(value)
    };
    Ok((read("rise_capacitance")?, read("fall_capacitance")?))
}

/// Every table of the cell's timing groups, each with the sweep that simulates it.
fn pick_tables(cell: &str, timings: &[Timing], sweeps: &[Sweep], disable_sweeps: &[disable::DisableSweep]) -> Result<(Vec<Judged>, Vec<DisableJudged>)> {
    let mut judged = Vec::new();
    let mut disabled = Vec::new();
    for timing in timings {
        let when = timing.when.as_ref().map(|when| format!(" when {when}")).unwrap_or_default();
        let arc = format!("{} to {} {} {}{when}", timing.related_pin, timing.pin, timing.timing_type, timing.timing_sense);
        for ((name, body), scalar) in timing.tables.iter().zip(&timing.scalar) {
            let (rises, delay) = match *name {
                "cell_rise" => (true, true),
                "cell_fall" => (false, true),
                "rise_transition" => (true, false),
                "fall_transition" => (false, false),
                other => bail!("{} holds a {other} table, which the check does not read", timing.label(cell)),
            };
            if timing.timing_type == "three_state_disable" {
                if !delay {
                    if !scalar {
                        bail!("{} holds a {name} table, and a disable arc's transition is the scalar 0", timing.label(cell));
                    }
                    continue;
                }
                if timing.when.is_some() {
                    bail!("{} is a disable group with when, which the check does not read", timing.label(cell));
                }
                let found: Vec<usize> = (0..disable_sweeps.len())
                    .filter(|&k| {
                        let s = &disable_sweeps[k];
                        s.output == timing.pin && s.related_pin == timing.related_pin && s.timing_sense.liberty_name() == timing.timing_sense && s.output_rises == rises
                    })
                    .collect();
                let [sweep] = found.as_slice() else {
                    bail!("{} matches {} disable runs of {cell}, not one", timing.label(cell), found.len());
                };
                let table = scan::table(body).with_context(|| format!("the {name} table of {}", timing.label(cell)))?;
                disabled.push(DisableJudged { arc: arc.clone(), name: name.to_string(), table, sweep: *sweep });
                continue;
            }

            let found: Vec<usize> = (0..sweeps.len())
                .filter(|&k| {
                    let s = &sweeps[k];
                    s.output == timing.pin
                        && s.related_pin == timing.related_pin
                        && s.timing_type.liberty_name() == timing.timing_type
                        && s.timing_sense.liberty_name() == timing.timing_sense
                        && s.output_rises == rises
                })
                .collect();
            let [k] = found.as_slice() else {
                bail!("{} {name} matches {} arcs of {cell}'s subcircuit, not one", timing.label(cell), found.len());
            };
            let sweep = &sweeps[*k];
            let state = match &timing.when {
                None => None,
                Some(when) => {
                    let side_pins: Vec<String> = sweep.states[0].iter().map(|(pin, _)| pin.clone()).collect();
                    let allowed = parse_condition(when)?.true_states(&side_pins).with_context(|| timing.label(cell))?;
                    let [levels] = allowed.as_slice() else {
                        bail!("{} allows {} side states, not one", timing.label(cell), allowed.len());
                    };
                    let state = sweep.states.iter().position(|side| same_levels(side, levels));
                    Some(state.with_context(|| format!("{} is no side state of the arc", timing.label(cell)))?)
                }
            };
            let table = scan::table(body).with_context(|| format!("the {name} table of {}", timing.label(cell)))?;
            judged.push(Judged { arc: arc.clone(), name: name.to_string(), table, sweep: *k, state, delay });
        }
    }
    Ok((judged, disabled))
}

/// Runs each sweep's points in processes of at most PROCESS_DEVICE_POINTS device points.
fn run_requests(sweeps: &[Sweep], requests: &[Vec<ListedPoint>], devices: usize, bench: &Bench, run_dir: &Path, jobs: usize) -> Result<Vec<Vec<Measure>>> {
    let per_process = (PROCESS_DEVICE_POINTS / devices.max(1)).max(1);
    let mut chunks: Vec<(usize, usize, &[ListedPoint])> = Vec::new();
    for (k, points) in requests.iter().enumerate() {
        for (part, chunk) in points.chunks(per_process).enumerate() {
            chunks.push((k, part, chunk));
        }
    }
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs.max(1)).build()?;
    let outcomes: Vec<Result<Vec<Measure>>> = pool.install(|| {
        chunks
            .par_iter()
            .map(|(k, part, chunk)| {
                let dir = run_dir.join(format!("{}_part{part}", sweeps[*k].name()));
                sweep::run_listed(&sweeps[*k], bench, &dir, chunk)
            })
            .collect()
    });
    let mut measured: Vec<Vec<Measure>> = vec![Vec::new(); sweeps.len()];
    for ((k, _, _), outcome) in chunks.iter().zip(outcomes) {
        measured[*k].extend(outcome?);
    }
    Ok(measured)
}

/// Each disable delay table at its two check slews, against a disable run at those slews.
fn judge_disable(tables: &[DisableJudged], sweeps: &[disable::DisableSweep], bench: &Bench, run_dir: &Path) -> Result<Vec<MidRow>> {
    let on = disable::on_resistance(sweeps, bench, run_dir)?;
    let convention = Convention::default();
    let mut rows = Vec::new();
    for table in tables {
        let mut sweep = sweeps[table.sweep].clone();
        sweep.slews = check_slews(&table.table.index_1)?.to_vec();
        sweep.fixed_slews.clear();
        let result = disable::run_disable(&sweep, bench, &on, &convention, run_dir)?;
        for slew_ns in &sweep.slews {
            let spice_ns = result.delay_at(*slew_ns)?;
            for index_pf in midpoints(&table.table.index_2) {
                rows.push(MidRow {
                    arc: table.arc.clone(),
                    table: table.name.clone(),
                    slew_ns: *slew_ns,
                    index_pf,
                    capacitor_pf: 0.0,
                    spice_ns,
                    table_ns: table.table.interpolate(*slew_ns, index_pf),
                });
            }
        }
    }
    Ok(rows)
}

#[derive(clap::Args, Debug)]
pub struct Args {
    #[command(flatten)]
    pub target: Target,
    #[command(flatten)]
    pub aged: AgedNetlists,
    /// ngspice runs at once, each on one thread
    #[arg(long, default_value_t = 1, value_parser = clap::builder::RangedU64ValueParser::<usize>::new().range(1..=64))]
    pub jobs: usize,
}

pub fn run(args: Args) -> Result<()> {
    let config = args.target.setup.load()?;
    let judging = args.target.start(Kind::Midpoints, &config)?;
    let corner = judging.corner;
    args.aged.check(corner)?;
    let kit = crate::liberty::parse_file(&corner.kit_liberty()?)?;
    let conventions = crate::liberty::conventions(&kit)?;
    let mut tally = Tally::default();
    for cell in &judging.cells {
        let judged = args.aged.subcircuit(corner, cell, &args.target.setup.build).and_then(|netlist| {
            let run_dir = args.target.run_dir(Kind::Midpoints, &corner.name, cell);
            let case = CellCase {
                corner,
                kit: &kit,
                conventions: &conventions,
                library: &judging.library.text,
                cell,
                subcircuit: netlist.as_deref(),
                run_dir: &run_dir,
                jobs: args.jobs,
            };
            let found = judge_cell(&case).with_context(|| format!("in {}", args.target.lib.display()))?;
            let circuit = netlist.map_or("the kit's subcircuit".to_string(), |path: PathBuf| path.display().to_string());
            Ok((found, circuit))
        });
        match judged {
            Ok((found, circuit)) => {
                let worst = found.worst().map_or("no point".to_string(), MidRow::figure);
                let ratio = found.worst().map_or(f64::NAN, MidRow::ratio);
                tally.judged(cell, ratio, worst, found.passed(), &found.section(&circuit));
            }
            Err(error) => tally.not_judged(cell, &error),
        }
    }
    let method = format!(
        "Each delay and transition table is simulated directly at the middle of every interval of its load index, at the middle of its last slew interval and of its middle slew interval, with the sweep's deck: the slowest side state for a group without when and the group's own side state for one with when, a three-state output loaded by the index less its own capacitance of that edge, and each disable delay table with the disable deck at the same two slews. Each point must be within {BOUND_PCT}% or {} ps of the run.",
        BOUND_NS * 1e3
    );
    tally.finish(&judging, method, args.target.report.as_deref())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slews_are_the_middles_of_the_middle_and_last_intervals() {
        let slews = check_slews(&[0.0, 1.0, 2.0, 4.0, 8.0]).unwrap();
        assert_eq!(slews, [3.0, 6.0]);
        assert!(check_slews(&[0.0, 1.0, 2.0]).is_err());
        assert_eq!(midpoints(&[0.0, 1.0, 3.0]), vec![0.5, 2.0]);
    }
}
