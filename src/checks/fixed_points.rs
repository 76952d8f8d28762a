use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::scan::{self, Level};
use super::{AgeingSource, Setup, check_library_ageing};
use crate::characterise::disable::DisableResult;
use crate::cell::{parse_condition, parse_sdf_cond};
use crate::characterise::sweep::{SweepResult, state_label};
use crate::characterise::{self, CellResult};
use crate::config::Corner;

const BOUND_PCT: f64 = 5.0;
const BOUND_NS: f64 = 0.002;

/// One fixed point of one written table against its ngspice run.
#[derive(Debug, Clone, PartialEq)]
pub struct PointRow {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    /// the `when` of a conditional group, None for the group of the slowest side state
    pub when: Option<String>,
    pub table: String,
    pub slew_ns: f64,
    pub load_pf: f64,
    pub simulated_ns: f64,
    pub table_ns: f64,
}

impl PointRow {
    pub fn error_ns(&self) -> f64 {
        self.table_ns - self.simulated_ns
    }

    pub fn allowed_ns(&self) -> f64 {
        (self.simulated_ns.abs() * BOUND_PCT / 100.0).max(BOUND_NS)
    }

    pub fn error_pct(&self) -> f64 {
        100.0 * self.error_ns() / self.simulated_ns.abs()
    }

    /// share of the allowed error used, NaN when the point has no figure
    pub fn ratio(&self) -> f64 {
        self.error_ns().abs() / self.allowed_ns()
    }

    pub fn passed(&self) -> bool {
        self.ratio() <= 1.0
    }
}

#[derive(Debug)]
pub struct CellReport {
    pub cell: String,
    pub rows: Vec<PointRow>,
}

impl CellReport {
    pub fn passed(&self) -> bool {
        !self.rows.is_empty() && self.rows.iter().all(PointRow::passed)
    }

    pub fn line(&self) -> String {
        let verdict = if self.passed() { "pass" } else { "FAIL" };
        let Some(worst) = worst_point(&self.rows) else {
            return format!("{verdict} {}: no fixed points", self.cell);
        };
        let when = worst.when.as_ref().map(|when| format!(" when {when}")).unwrap_or_default();
        format!(
            "{verdict} {}: worst fixed point {} {}{when} {} at {:.4} ns, {:.5} pF: {:+.2}% ({:+.2} ps, allowed {:.2} ps)",
            self.cell,
            worst.related_pin,
            worst.timing_type,
            worst.table,
            worst.slew_ns,
            worst.load_pf,
            worst.error_pct(),
            worst.error_ns() * 1e3,
            worst.allowed_ns() * 1e3
        )
    }
}

/// The point furthest over its own bound; a point without a figure is the worst of all.
pub fn worst_point(rows: &[PointRow]) -> Option<&PointRow> {
    let mut worst: Option<&PointRow> = None;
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

/// Index of the slowest side state, the first one on a tie.
pub fn slowest(delays: &[f64]) -> Option<usize> {
    let mut slowest: Option<usize> = None;
    for (index, delay) in delays.iter().enumerate() {
        if slowest.is_none_or(|known| *delay > delays[known]) {
            slowest = Some(index);
        }
    }
    slowest
}

pub fn check_fixed_points(corner: &Corner, lib: &Path, build: &Path, cells: &[String]) -> Result<Vec<CellReport>> {
    let text = std::fs::read_to_string(lib).with_context(|| format!("cannot read Liberty {}", lib.display()))?;
    judge_file(corner, lib, &text, build, cells)
}

fn judge_file(corner: &Corner, lib: &Path, text: &str, build: &Path, cells: &[String]) -> Result<Vec<CellReport>> {
    let mut results = Vec::new();
    for cell in cells {
        results.push(characterise::load(build, &corner.name, cell)?);
    }
    judge_library(text, corner, &results).with_context(|| format!("in {}", lib.display()))
}

/// Every table of every sweep in `results` against a Liberty text, which must hold no other table.
pub fn judge_library(text: &str, corner: &Corner, results: &[CellResult]) -> Result<Vec<CellReport>> {
    let text = scan::strip_comments(text)?;
    let library = scan::library(&text)?;
    let top = scan::level(library.body)?;
    scan::check_corner(&top, corner)?;
    check_units(&top)?;

    let mut cells = Vec::new();
    for group in top.groups.iter().filter(|group| group.kind == "cell") {
        let [name] = group.args.as_slice() else {
            bail!("the library has a cell group with {} names", group.args.len());
        };
        if cells.iter().any(|(known, _)| known == name) {
            bail!("the library holds cell {name} twice");
        }
        cells.push((name.clone(), group));
    }

    for (index, result) in results.iter().enumerate() {
        if results[..index].iter().any(|other| other.cell == result.cell) {
            bail!("the results of {} are given twice", result.cell);
        }
    }

    // a cell without results must carry no table
    for (name, group) in &cells {
        if !results.iter().any(|result| &result.cell == name) {
            let (_, timings) = timings_of(name, &scan::level(group.body)?)?;
            if let Some(timing) = timings.first() {
                bail!(
                    "cell {name} holds timing related to {} on pin {}, and no results of {name} are checked",
                    timing.related_pin,
                    timing.pin
                );
            }
        }
    }

    let mut reports = Vec::new();
    for result in results {
        let Some((_, group)) = cells.iter().find(|(name, _)| *name == result.cell) else {
            bail!("the library has no cell {}", result.cell);
        };
        let rows = judge_cell(&result.cell, &scan::level(group.body)?, &result.sweeps, &result.disable)?;
        reports.push(CellReport {
            cell: result.cell.clone(),
            rows,
        });
    }
    Ok(reports)
}

fn check_units(top: &Level) -> Result<()> {
    scan::check_time_unit(top)?;
    scan::check_load_unit(top)
}

pub(super) struct Timing<'a> {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub when: Option<String>,
    sdf_cond: Option<String>,
    pub tables: Vec<(&'a str, &'a str)>,
    pub scalar: Vec<bool>,
    claimed: Vec<bool>,
}

/// The cell's pin names and its timing groups.
pub(super) fn timings_of<'a>(cell: &str, level: &Level<'a>) -> Result<(Vec<String>, Vec<Timing<'a>>)> {
    let mut pins: Vec<&str> = Vec::new();
    let mut timings = Vec::new();
    for group in level.groups.iter().filter(|group| group.kind == "pin") {
        let [pin] = group.args.as_slice() else {
            bail!("cell {cell} has a pin group with {} names", group.args.len());
        };
        if pins.contains(&pin.as_str()) {
            bail!("cell {cell} has pin {pin} twice");
        }
        pins.push(pin);

        let pin_level = scan::level(group.body)?;
        for timing in pin_level.groups.iter().filter(|group| group.kind == "timing") {
            let timing_level = scan::level(timing.body)?;
            let place = format!("a timing group of pin {pin} of {cell}");
            let text = |name: &str| -> Result<String> {
                Ok(scan::single(&timing_level.attributes, name, &place)?.trim_matches('"').to_string())
            };
            let optional = |name: &str| -> Result<Option<String>> {
                let found: Vec<&str> = timing_level.attributes.iter().filter(|(key, _)| *key == name).map(|(_, value)| *value).collect();
                match found.as_slice() {
                    [] => Ok(None),
                    [value] => Ok(Some(value.trim_matches('"').trim().to_string())),
                    _ => bail!("{place} has {name} {} times", found.len()),
                }
            };
            let tables: Vec<(&str, &str)> = timing_level.groups.iter().map(|table| (table.kind, table.body)).collect();
            let scalar: Vec<bool> = timing_level.groups.iter().map(|table| table.args == ["scalar"]).collect();
            if tables.is_empty() {
                bail!("{place} holds no table");
            }
            timings.push(Timing {
                pin: pin.clone(),
                related_pin: text("related_pin")?,
                timing_type: text("timing_type")?,
                timing_sense: text("timing_sense")?,
                when: optional("when")?,
                sdf_cond: optional("sdf_cond")?,
                claimed: vec![false; tables.len()],
                scalar,
                tables,
            });
        }
    }
    let pins = pins.into_iter().map(str::to_string).collect();
    Ok((pins, timings))
}

impl Timing<'_> {
    pub(super) fn label(&self, cell: &str) -> String {
        let when = self.when.as_ref().map(|when| format!(" when \"{when}\"")).unwrap_or_default();
        format!("{cell} pin {} related to {} ({}, {}){when}", self.pin, self.related_pin, self.timing_type, self.timing_sense)
    }
}

/// A `when` must name pins of the cell, and its sdf_cond must hold the one state it allows.
pub(super) fn check_condition(cell: &str, pins: &[String], timing: &Timing) -> Result<()> {
    let place = timing.label(cell);
    let (when, sdf_cond) = match (&timing.when, &timing.sdf_cond) {
        (None, None) => return Ok(()),
        (None, Some(_)) => bail!("{place} has an sdf_cond and no when"),
        (Some(_), None) => bail!("{place} has a when and no sdf_cond"),
        (Some(when), Some(sdf_cond)) => (when, sdf_cond),
    };
    let condition = parse_condition(when).with_context(|| format!("the when of {place}"))?;
    let levels = parse_sdf_cond(sdf_cond).with_context(|| format!("the sdf_cond of {place}"))?;
    let named = condition.pins().into_iter().chain(levels.iter().map(|(pin, _)| pin.clone()));
    for pin in named {
        if !pins.contains(&pin) {
            bail!("{place} names {pin}, which is not a pin of {cell}");
        }
    }
    let sdf_pins: Vec<String> = levels.iter().map(|(pin, _)| pin.clone()).collect();
    let allowed = condition.true_states(&sdf_pins).with_context(|| format!("the when of {place} against its sdf_cond \"{sdf_cond}\""))?;
    if allowed != [levels] {
        bail!("{place} has sdf_cond \"{sdf_cond}\", which is not the state its when allows");
    }
    Ok(())
}

fn judge_cell(cell: &str, level: &Level, sweeps: &[SweepResult], disable: &[DisableResult]) -> Result<Vec<PointRow>> {
    if sweeps.is_empty() {
        bail!("the results of {cell} hold no sweep");
    }
    let (pins, mut timings) = timings_of(cell, level)?;
    for timing in &timings {
        check_condition(cell, &pins, timing)?;
    }
    let mut rows = judge_disable(cell, &mut timings, disable)?;
    for sweep in sweeps {
        let arc = format!(
            "{cell} pin {} related to {} ({}, {})",
            sweep.output, sweep.related_pin, sweep.timing_type, sweep.timing_sense
        );
        let (delay_name, slew_name) = if sweep.output_rises {
            ("cell_rise", "rise_transition")
        } else {
            ("cell_fall", "fall_transition")
        };
        let of_arc = |timing: &Timing| {
            timing.pin == sweep.output
                && timing.related_pin == sweep.related_pin
                && timing.timing_type == sweep.timing_type
                && timing.timing_sense == sweep.timing_sense
        };

        // the group without when, against the slowest state
        let defaults: Vec<usize> = (0..timings.len()).filter(|&index| of_arc(&timings[index]) && timings[index].when.is_none()).collect();
        let [found] = defaults.as_slice() else {
            bail!("the library has {} timing groups of {arc} without when, not one", defaults.len());
        };
        let (delay, slew) = simulated(sweep).with_context(|| format!("the results of {arc}"))?;
        rows.extend(judge_group(&mut timings[*found], &arc, sweep, [delay_name, slew_name], [&delay, &slew])?);

        // the groups with when that hold a table of this edge, one per side state
        let conditional: Vec<usize> = (0..timings.len())
            .filter(|&index| {
                let timing = &timings[index];
                of_arc(timing) && timing.when.is_some() && timing.tables.iter().any(|(name, _)| *name == delay_name || *name == slew_name)
            })
            .collect();
        if sweep.states.len() == 1 {
            if let Some(index) = conditional.first() {
                bail!("{} holds {delay_name} or {slew_name}, and that edge of the arc has one side state", timings[*index].label(cell));
            }
            continue;
        }
        let side_pins: Vec<String> = sweep.states[0].side.iter().map(|(pin, _)| pin.clone()).collect();
        let mut owners: Vec<Option<usize>> = vec![None; sweep.states.len()];
        for index in conditional {
            let timing = &timings[index];
            let when = timing.when.clone().unwrap_or_default();
            let condition = parse_condition(&when).with_context(|| timing.label(cell))?;
            let allowed = condition
                .true_states(&side_pins)
                .with_context(|| format!("the when of {}, whose side pins are {}", timing.label(cell), side_pins.join(", ")))?;
            let [levels] = allowed.as_slice() else {
                bail!("{} allows {} side states, not one", timing.label(cell), allowed.len());
            };
            let Some(state) = sweep.states.iter().position(|state| same_levels(&state.side, levels)) else {
                bail!("{} is no side state of the arc, which has {}", timing.label(cell), labels(sweep));
            };
            if let Some(other) = owners[state] {
                bail!("side state {} of {arc} has two groups with when, {} and {}", state_label(&sweep.states[state].side), timings[other].label(cell), timing.label(cell));
            }
            owners[state] = Some(index);
        }
        for (state, owner) in sweep.states.iter().zip(owners) {
            let Some(index) = owner else {
                bail!("side state {} of {arc} has no group with when for its {delay_name} and {slew_name}", state_label(&state.side));
            };
            let place = format!("{arc} when {}", state_label(&state.side));
            rows.extend(judge_group(&mut timings[index], &place, sweep, [delay_name, slew_name], [&state.fixed_delay, &state.fixed_transition])?);
        }
    }

    for timing in &timings {
        for ((name, _), claimed) in timing.tables.iter().zip(&timing.claimed) {
            if !claimed {
                bail!("{} holds a {name} table that no sweep accounts for", timing.label(cell));
            }
        }
    }
    Ok(rows)
}

/// The delay and slew tables of one timing group against simulated values at the sweep's fixed points.
fn judge_group(timing: &mut Timing, place: &str, sweep: &SweepResult, names: [&str; 2], values: [&Vec<Vec<f64>>; 2]) -> Result<Vec<PointRow>> {
    let mut rows = Vec::new();
    for (name, values) in names.into_iter().zip(values) {
        let named: Vec<usize> = (0..timing.tables.len()).filter(|&index| timing.tables[index].0 == name).collect();
        let [index] = named.as_slice() else {
            bail!("the timing group of {place} holds {} {name} tables, not one", named.len());
        };
        if timing.claimed[*index] {
            bail!("two sweeps of {place} fall on its {name} table");
        }
        timing.claimed[*index] = true;

        let table = scan::table(timing.tables[*index].1).with_context(|| format!("the {name} table of {place}"))?;
        for (i, slew_ns) in sweep.fixed_1.iter().enumerate() {
            for (j, load_pf) in sweep.fixed_2.iter().enumerate() {
                rows.push(PointRow {
                    related_pin: sweep.related_pin.clone(),
                    timing_type: sweep.timing_type.clone(),
                    timing_sense: sweep.timing_sense.clone(),
                    when: timing.when.clone(),
                    table: name.to_string(),
                    slew_ns: *slew_ns,
                    load_pf: *load_pf,
                    simulated_ns: values[i][j],
                    table_ns: table.interpolate(*slew_ns, *load_pf),
                });
            }
        }
    }
    Ok(rows)
}

pub(super) fn same_levels(a: &[(String, bool)], b: &[(String, bool)]) -> bool {
    a.len() == b.len() && a.iter().all(|level| b.contains(level))
}

fn labels(sweep: &SweepResult) -> String {
    sweep.states.iter().map(|state| state_label(&state.side)).collect::<Vec<_>>().join(", ")
}

/// Each disable run against its delay table at the run's fixed slews, at the first and the last
/// load, and its group's transitions, which must be the scalar 0.
fn judge_disable(cell: &str, timings: &mut [Timing], disable: &[DisableResult]) -> Result<Vec<PointRow>> {
    let mut rows = Vec::new();
    for run in disable {
        let arc = format!("{cell} pin {} related to {} (three_state_disable, {})", run.output, run.related_pin, run.timing_sense);
        let matching: Vec<usize> = (0..timings.len())
            .filter(|&index| {
                let timing = &timings[index];
                timing.pin == run.output
                    && timing.related_pin == run.related_pin
                    && timing.timing_type == "three_state_disable"
                    && timing.timing_sense == run.timing_sense
                    && timing.when.is_none()
            })
            .collect();
        let [found] = matching.as_slice() else {
            bail!("the library has {} timing groups of {arc}, not one", matching.len());
        };
        let timing = &mut timings[*found];
        if run.fixed_slews.is_empty()
            || run.fixed_slews.len() != run.fixed_delays.len()
            || run.fixed_slews.iter().chain(&run.fixed_delays).any(|value| !value.is_finite())
        {
            bail!("the disable results of {arc} hold no complete fixed points");
        }

        let (delay_name, slew_name) = if run.output_rises { ("cell_rise", "rise_transition") } else { ("cell_fall", "fall_transition") };
        let named = |name: &str| -> Vec<usize> { (0..timing.tables.len()).filter(|&index| timing.tables[index].0 == name).collect() };
        let [delay_index] = named(delay_name)[..] else {
            bail!("the timing group of {arc} holds {} {delay_name} tables, not one", named(delay_name).len());
        };
        let [slew_index] = named(slew_name)[..] else {
            bail!("the timing group of {arc} holds {} {slew_name} tables, not one", named(slew_name).len());
        };
        if timing.claimed[delay_index] {
            bail!("two disable runs of {arc} fall on its {delay_name} table");
        }
        timing.claimed[delay_index] = true;

        let slew_body = scan::level(timing.tables[slew_index].1)?;
        let values = scan::number_lists(scan::single(&slew_body.attributes, "values", &format!("the {slew_name} of {arc}"))?, "values")?;
        if !timing.scalar[slew_index] || values != [vec![0.0]] {
            bail!("the {slew_name} of {arc} is not the scalar 0 of a disable arc");
        }
        timing.claimed[slew_index] = true;

        let table = scan::table(timing.tables[delay_index].1).with_context(|| format!("the {delay_name} table of {arc}"))?;
        if table.values.iter().any(|row| row.iter().any(|value| *value != row[0])) {
            bail!("the {delay_name} table of {arc} is not flat along the loads, and a disable run loads no capacitor");
        }
        let loads = [table.index_2[0], table.index_2[table.index_2.len() - 1]];
        for (slew_ns, simulated_ns) in run.fixed_slews.iter().zip(&run.fixed_delays) {
            for load_pf in loads {
                rows.push(PointRow {
                    related_pin: run.related_pin.clone(),
                    timing_type: "three_state_disable".to_string(),
                    timing_sense: run.timing_sense.clone(),
                    when: None,
                    table: delay_name.to_string(),
                    slew_ns: *slew_ns,
                    load_pf,
                    simulated_ns: *simulated_ns,
                    table_ns: table.interpolate(*slew_ns, load_pf),
                });
            }
        }
    }
    Ok(rows)
}

/// The slowest side state's delay at each fixed point, and the slew of that same state.
fn simulated(sweep: &SweepResult) -> Result<(Vec<Vec<f64>>, Vec<Vec<f64>>)> {
    let (n1, n2) = (sweep.fixed_1.len(), sweep.fixed_2.len());
    if n1 == 0 || n2 == 0 || sweep.states.is_empty() {
        bail!("no fixed point or no side state");
    }
    for (axis, values) in [("slew", &sweep.fixed_1), ("load", &sweep.fixed_2)] {
        if values.iter().any(|value| !(value.is_finite() && *value > 0.0)) {
            bail!("a fixed {axis} is not a positive number: {values:?}");
        }
    }
    for (k, state) in sweep.states.iter().enumerate() {
        for (what, values) in [("delay", &state.fixed_delay), ("transition", &state.fixed_transition)] {
            if values.len() != n1 || values.iter().any(|row| row.len() != n2) {
                bail!("side state {k} has no {n1} by {n2} fixed {what}");
            }
            if values.iter().flatten().any(|value| !value.is_finite()) {
                bail!("side state {k} has a fixed {what} that is not a number");
            }
        }
        if state.fixed_transition.iter().flatten().any(|value| *value <= 0.0) {
            bail!("side state {k} has a fixed transition that is not positive");
        }
    }

    for (k, state) in sweep.states.iter().enumerate() {
        if !state.side.iter().map(|(pin, _)| pin).eq(sweep.states[0].side.iter().map(|(pin, _)| pin)) {
            bail!("side states {} and {} name different pins", state_label(&sweep.states[0].side), state_label(&state.side));
        }
        if sweep.states[..k].iter().any(|other| same_levels(&other.side, &state.side)) {
            bail!("side state {} is given twice", state_label(&state.side));
        }
    }

    let mut delay = vec![vec![0.0; n2]; n1];
    let mut slew = vec![vec![0.0; n2]; n1];
    for i in 0..n1 {
        for j in 0..n2 {
            let delays: Vec<f64> = sweep.states.iter().map(|state| state.fixed_delay[i][j]).collect();
            let k = slowest(&delays).context("no side state")?;
            delay[i][j] = sweep.states[k].fixed_delay[i][j];
            slew[i][j] = sweep.states[k].fixed_transition[i][j];
        }
    }
    Ok((delay, slew))
}

#[derive(clap::Args, Debug)]
pub struct Args {
    /// corner of the library and its results, as configured
    #[arg(long)]
    pub corner: String,
    /// written library to judge
    #[arg(long)]
    pub lib: PathBuf,
    /// cells whose results are compared, by full name; default: every configured cell at the corner
    #[arg(long, value_delimiter = ',')]
    pub cells: Vec<String>,
    #[command(flatten)]
    pub setup: Setup,
    #[command(flatten)]
    pub ageing: AgeingSource,
}

pub fn run(args: Args) -> Result<()> {
    let config = args.setup.load()?;
    let cells = config.chosen_cells(&args.corner, &args.cells)?;
    let corner = config.corner(&args.corner)?;
    let lib = &args.lib;
    let text = std::fs::read_to_string(lib).with_context(|| format!("cannot read Liberty {}", lib.display()))?;
    check_library_ageing(&text, &lib.display().to_string(), corner, &args.ageing.load()?)?;
    let reports = judge_file(corner, lib, &text, &args.setup.build, &cells)?;
    let mut failed = Vec::new();
    for report in &reports {
        println!("{}", report.line());
        if !report.passed() {
            failed.push(report.cell.clone());
        }
    }
    if !failed.is_empty() {
        bail!("fixed points of {} missed by {}", args.lib.display(), failed.join(", "));
    }
    Ok(())
}
