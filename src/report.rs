use std::fmt::Write as _;

use anyhow::{Context, Result, bail};

use crate::characterise::CellResult;
use crate::characterise::disable::DisableResult;
use crate::characterise::library::slowest;
use crate::characterise::sweep::SweepResult;

/// Median and largest change of one quantity against fresh, over the points of a sweep or of an
/// arc class. The largest is taken in ns, because a delay near zero (fast input, light load, or a
/// disable delay crossing zero) turns a change of a few ps into a large percentage.
#[derive(Debug, Clone, PartialEq)]
pub struct Change {
    pub points: usize,
    pub median_pct: f64,
    pub median_ns: f64,
    /// the change furthest from zero, with its sign, and its percentage at that point
    pub largest_ns: f64,
    pub largest_pct: f64,
    /// the percentage furthest from zero and its change in ns, where it exceeds largest_pct by more
    /// than ELSEWHERE_PCT
    pub largest_pct_elsewhere: Option<(f64, f64)>,
}

/// Fresh and aged value of one point, in ns.
type Pair = (f64, f64);

/// Delay and transition over a lattice.
type Planes = (Vec<Vec<f64>>, Vec<Vec<f64>>);

/// Half the 0.01% that the report prints, so that rounding noise of equal percentages is not
/// shown as a larger percentage at another point.
const ELSEWHERE_PCT: f64 = 0.005;

const DISABLE: &str = "three_state_disable";
const CLASSES: [&str; 3] = ["combinational", "three_state_enable", DISABLE];

fn median(mut values: Vec<f64>) -> f64 {
    values.sort_by(f64::total_cmp);
    let middle = values.len() / 2;
    if values.len() % 2 == 1 { values[middle] } else { (values[middle - 1] + values[middle]) / 2.0 }
}

/// A fresh 0 has no percentage, so it is refused with the values that are not finite.
fn point(fresh: f64, aged: f64) -> Result<Pair> {
    if !(fresh.is_finite() && aged.is_finite()) || fresh == 0.0 {
        bail!("{fresh} ns fresh and {aged} ns aged");
    }
    Ok((fresh, aged))
}

fn change(pairs: &[Pair]) -> Result<Change> {
    if pairs.is_empty() {
        bail!("no point to compare");
    }
    let ns: Vec<f64> = pairs.iter().map(|(fresh, aged)| aged - fresh).collect();
    let pct: Vec<f64> = pairs.iter().map(|(fresh, aged)| 100.0 * (aged - fresh) / fresh.abs()).collect();

    // the first of equal sizes is kept
    let furthest = |values: &[f64]| (1..values.len()).fold(0, |best, k| if values[k].abs() > values[best].abs() { k } else { best });
    let largest = furthest(&ns);
    let steepest = furthest(&pct);
    Ok(Change {
        points: pairs.len(),
        median_pct: median(pct.clone()),
        median_ns: median(ns.clone()),
        largest_ns: ns[largest],
        largest_pct: pct[largest],
        largest_pct_elsewhere: (pct[steepest].abs() > pct[largest].abs() + ELSEWHERE_PCT).then(|| (pct[steepest], ns[steepest])),
    })
}

/// The slowest side state at every lattice point, after the shape of every state is checked.
fn slowest_state(sweep: &SweepResult) -> Result<Planes> {
    let (rows, columns) = (sweep.lattice_1.len(), sweep.lattice_2.len());
    if rows == 0 || columns == 0 {
        bail!("an empty lattice");
    }
    for (k, state) in sweep.states.iter().enumerate() {
        for (name, table) in [("delay", &state.delay), ("transition", &state.transition)] {
            if table.len() != rows || table.iter().any(|row| row.len() != columns) {
                bail!("side state {k} does not hold a {name} at every point of its {rows} by {columns} lattice");
            }
        }
    }
    let states: Vec<_> = sweep.states.iter().map(|s| (s.delay.clone(), s.transition.clone())).collect();
    slowest(&states)
}

/// Delay and transition of every lattice point that the fresh and aged sweeps share, each run
/// at its own slowest side state, so the fresh and aged values of a point can come from different
/// states. Each sweep splits its lattice where its own values bend, so the two lattices share the
/// first lattice on the kit's grid and may differ in their split points.
fn sweep_points(fresh: &SweepResult, aged: &SweepResult) -> Result<(Vec<Pair>, Vec<Pair>)> {
    if fresh.grid_1 != aged.grid_1 {
        bail!("the fresh and aged lattices differ: the kit slews are {:?} and {:?}", fresh.grid_1, aged.grid_1);
    }

    // a three-state output's index moves with its own capacitance, so loads are compared external
    let external = |sweep: &SweepResult, load: f64| load - sweep.load_offset_pf;
    let kit_fresh: Vec<f64> = fresh.grid_2.iter().map(|load| external(fresh, *load)).collect();
    let kit_aged: Vec<f64> = aged.grid_2.iter().map(|load| external(aged, *load)).collect();
    if kit_fresh.len() != kit_aged.len() || kit_fresh.iter().zip(&kit_aged).any(|(f, a)| (f - a).abs() > 1e-9) {
        bail!("the fresh and aged external loads differ: the kit's are {kit_fresh:?} and {kit_aged:?} pF");
    }

    let slews: Vec<(usize, usize)> = fresh
        .lattice_1
        .iter()
        .enumerate()
        .filter_map(|(i, slew)| aged.lattice_1.iter().position(|other| other == slew).map(|k| (i, k)))
        .collect();
    let slew_on_both = |slew: &f64| slews.iter().any(|&(i, _)| fresh.lattice_1[i] == *slew);
    if let Some(slew) = fresh.grid_1.iter().find(|slew| !slew_on_both(slew)) {
        bail!("the fresh and aged lattices differ: kit slew {slew} ns is not on both");
    }

    let loads: Vec<(usize, usize)> = (0..fresh.lattice_2.len())
        .filter_map(|j| {
            let load = external(fresh, fresh.lattice_2[j]);
            (0..aged.lattice_2.len()).find(|&k| (load - external(aged, aged.lattice_2[k])).abs() <= 1e-9).map(|k| (j, k))
        })
        .collect();
    let load_on_both = |load: f64| loads.iter().any(|&(j, _)| (load - external(fresh, fresh.lattice_2[j])).abs() <= 1e-9);
    if let Some(load) = kit_fresh.iter().find(|load| !load_on_both(**load)) {
        bail!("the fresh and aged external loads differ: kit load {load} pF (external) is not on both lattices");
    }

    let (fresh_delay, fresh_transition) = slowest_state(fresh).context("fresh")?;
    let (aged_delay, aged_transition) = slowest_state(aged).context("aged")?;
    let mut delay = Vec::new();
    let mut transition = Vec::new();
    for &(i, a) in &slews {
        for &(j, b) in &loads {
            let (slew, load) = (aged.lattice_1[a], aged.lattice_2[b]);
            delay.push(point(fresh_delay[i][j], aged_delay[a][b]).with_context(|| format!("delay at {slew} ns, {load} pF"))?);
            transition
                .push(point(fresh_transition[i][j], aged_transition[a][b]).with_context(|| format!("transition at {slew} ns, {load} pF"))?);
        }
    }
    Ok((delay, transition))
}

/// Delay and transition changes of an aged sweep against the fresh one.
pub fn sweep_changes(fresh: &SweepResult, aged: &SweepResult) -> Result<(Change, Change)> {
    let (delay, transition) = sweep_points(fresh, aged)?;
    Ok((change(&delay)?, change(&transition)?))
}

/// Delays of two disable runs, paired by slew.
fn disable_points(fresh: &DisableResult, aged: &DisableResult) -> Result<Vec<Pair>> {
    for (run, age) in [(fresh, "fresh"), (aged, "aged")] {
        if run.delays.len() != run.slews.len() {
            bail!("the {age} run holds {} delays at {} slews", run.delays.len(), run.slews.len());
        }
        if let Some(slew) = run.slews.iter().enumerate().find_map(|(k, slew)| run.slews[..k].contains(slew).then_some(slew)) {
            bail!("the {age} run holds slew {slew} ns twice");
        }
    }

    // each run splits its slews where its own delay bends, so the two share the kit's and more
    let shared: Vec<(usize, usize)> = aged
        .slews
        .iter()
        .enumerate()
        .filter_map(|(a, slew)| fresh.slews.iter().position(|other| other == slew).map(|k| (k, a)))
        .collect();
    if let Some(slew) = fresh.grid_1.iter().chain(&aged.grid_1).find(|slew| !shared.iter().any(|&(k, _)| fresh.slews[k] == **slew)) {
        bail!("kit slew {slew} ns is not a slew of both runs");
    }
    shared
        .iter()
        .map(|&(k, a)| point(fresh.delays[k], aged.delays[a]).with_context(|| format!("delay at {} ns", aged.slews[a])))
        .collect()
}

fn edge_name(class: &str, output_rises: bool) -> &'static str {
    match (class == DISABLE, output_rises) {
        (false, true) => "rise",
        (false, false) => "fall",
        (true, true) => "rise (0 to Z)",
        (true, false) => "fall (1 to Z)",
    }
}

fn sweep_key(sweep: &SweepResult) -> (&str, &str, &str, &str, bool) {
    (&sweep.related_pin, &sweep.output, &sweep.timing_type, &sweep.timing_sense, sweep.output_rises)
}

fn disable_key(run: &DisableResult) -> (&str, &str, bool) {
    (&run.related_pin, &run.output, run.output_rises)
}

/// The one entry of `results` that `same` picks, or an error under `label`.
fn counterpart<'a, T>(results: &'a [T], same: impl Fn(&T) -> bool, what: &str, label: &str) -> Result<&'a T> {
    let found: Vec<&T> = results.iter().filter(|result| same(result)).collect();
    match found.as_slice() {
        [one] => Ok(one),
        [] => bail!("{label} has no {what}"),
        many => bail!("{label} has {} {what}s, not one", many.len()),
    }
}

/// The points of one sweep or disable run, fresh against aged.
struct Compared {
    arc: String,
    class: String,
    output_rises: bool,
    delay: Vec<Pair>,
    transition: Vec<Pair>,
}

/// Pairs every sweep and disable run of a cell with its fresh one, both ways, and takes their points.
/// An arc by pin, output, class and sense, so that the two senses of mux2i_1's S stand apart.
fn arc_name(sweep: &SweepResult) -> String {
    format!("{} to {} {} {}", sweep.related_pin, sweep.output, sweep.timing_type, sweep.timing_sense)
}

fn compare_cell(corner: &str, fresh: &CellResult, aged: &CellResult) -> Result<Vec<Compared>> {
    let cell = &aged.cell;
    if fresh.cell != aged.cell {
        bail!("{} is paired with {}", fresh.cell, aged.cell);
    }
    if aged.corner != corner {
        bail!("{cell}: the aged results are of {}, not of {corner}", aged.corner);
    }
    if fresh.ageing.is_some() {
        bail!("{cell}: the fresh results of {} are aged", fresh.corner);
    }

    let mut compared = Vec::new();
    let sweep_label = |sweep: &SweepResult| {
        format!("{cell} {} {}", arc_name(sweep), edge_name(&sweep.timing_type, sweep.output_rises))
    };
    for sweep in &aged.sweeps {
        let label = sweep_label(sweep);
        if !CLASSES.contains(&sweep.timing_type.as_str()) || sweep.timing_type == DISABLE {
            bail!("{label}: a sweep of a class the report does not pool");
        }
        let same = |other: &SweepResult| sweep_key(other) == sweep_key(sweep);
        let fresh_sweep = counterpart(&fresh.sweeps, same, "fresh sweep", &label)?;
        counterpart(&aged.sweeps, same, "aged sweep", &label)?;
        let (delay, transition) = sweep_points(fresh_sweep, sweep).with_context(|| label.clone())?;
        compared.push(Compared {
            arc: arc_name(sweep),
            class: sweep.timing_type.clone(),
            output_rises: sweep.output_rises,
            delay,
            transition,
        });
    }
    for sweep in &fresh.sweeps {
        counterpart(&aged.sweeps, |other| sweep_key(other) == sweep_key(sweep), "aged sweep", &sweep_label(sweep))?;
    }

    let run_label = |run: &DisableResult| format!("{cell} {} to {} {DISABLE} {}", run.related_pin, run.output, edge_name(DISABLE, run.output_rises));
    for run in fresh.disable.iter().chain(&aged.disable) {
        if run.cell != *cell {
            bail!("{}: the run is of {}", run_label(run), run.cell);
        }
    }
    for run in &aged.disable {
        let label = run_label(run);
        let same = |other: &DisableResult| disable_key(other) == disable_key(run);
        let fresh_run = counterpart(&fresh.disable, same, "fresh run", &label)?;
        counterpart(&aged.disable, same, "aged run", &label)?;
        let delay = disable_points(fresh_run, run).with_context(|| label.clone())?;
        compared.push(Compared {
            arc: format!("{} to {} {DISABLE}", run.related_pin, run.output),
            class: DISABLE.to_string(),
            output_rises: run.output_rises,
            delay,
            transition: Vec::new(),
        });
    }
    for run in &fresh.disable {
        counterpart(&aged.disable, |other| disable_key(other) == disable_key(run), "aged run", &run_label(run))?;
    }
    if aged.three_state.is_some() && aged.disable.is_empty() {
        bail!("{cell} is three-state, and neither its fresh nor its aged results hold a {DISABLE} run");
    }
    Ok(compared)
}

fn class_row(cell: &str, class: &str, output_rises: bool, change: &Change) -> String {
    let elsewhere = match change.largest_pct_elsewhere {
        Some((pct, ns)) => format!("{pct:+.2} at {:+.2} ps", ns * 1e3),
        None => "same point".to_string(),
    };
    format!(
        "| {cell} | {class} | {} | {} | {:+.2} | {:+.2} | {:+.2} | {:+.2} | {elsewhere} |",
        edge_name(class, output_rises),
        change.points,
        change.median_pct,
        change.median_ns * 1e3,
        change.largest_ns * 1e3,
        change.largest_pct
    )
}

/// The aged report of one corner: the ageing input, the shift of every PMOS, and the change of
/// every arc class and of every sweep against the base corner, from the fresh and aged results
/// of each cell.
pub fn ageing_report(corner: &str, pairs: &[(CellResult, CellResult)]) -> Result<String> {
    let Some((_, first)) = pairs.first() else { bail!("no cell to report at {corner}") };
    let record = first.ageing.as_ref().with_context(|| format!("{} at {corner} has no ageing record", first.cell))?;

    let mut out = String::new();
    writeln!(out, "# Ageing at {corner}\n")?;
    writeln!(out, "Generated by scaledlib {} from the results of the runs named below; do not edit.\n", env!("CARGO_PKG_VERSION"))?;
    writeln!(out, "Stress: {}.\n", record.corner_line())?;
    writeln!(out, "Assumptions of the ageing table: {}\n", record.assumptions.trim())?;
    writeln!(
        out,
        "Recovery between stress periods is neglected, so the shifts, and the aged tables made with them, are an upper bound in that respect.\n"
    )?;

    writeln!(out, "## Threshold shifts\n")?;
    writeln!(out, "| cell | device | gate | stress probability | shift (mV) |\n|---|---|---|---|---|")?;
    for (_, aged) in pairs {
        let record = aged.ageing.as_ref().with_context(|| format!("{} at {corner} has no ageing record", aged.cell))?;
        for device in &record.devices {
            writeln!(out, "| {} | {} | {} | {} | {:.2} |", aged.cell, device.device, device.gate, device.alpha, device.shift_mv)?;
        }
    }

    let mut cells = Vec::new();
    for (fresh, aged) in pairs {
        cells.push((fresh, aged, compare_cell(corner, fresh, aged)?));
    }

    // pooled per cell, class and edge
    let mut delay_rows = Vec::new();
    let mut transition_rows = Vec::new();
    for (_, aged, compared) in &cells {
        for class in CLASSES {
            for output_rises in [true, false] {
                let members: Vec<&Compared> = compared.iter().filter(|c| c.class == class && c.output_rises == output_rises).collect();
                if members.is_empty() {
                    continue;
                }
                let label = || format!("{} {class} {}", aged.cell, edge_name(class, output_rises));
                let delay: Vec<Pair> = members.iter().flat_map(|c| c.delay.iter().copied()).collect();
                delay_rows.push(class_row(&aged.cell, class, output_rises, &change(&delay).with_context(label)?));
                if class != DISABLE {
                    let transition: Vec<Pair> = members.iter().flat_map(|c| c.transition.iter().copied()).collect();
                    transition_rows.push(class_row(&aged.cell, class, output_rises, &change(&transition).with_context(label)?));
                }
            }
        }
    }

    writeln!(out, "\n## Change per arc class\n")?;
    writeln!(
        out,
        "Each row pools the changes of one cell, arc class and output edge against the fresh corner. A combinational or three_state_enable row takes every lattice point that the fresh and aged sweep share, of every sweep of that class, over all related pins, each at the slowest side state as in the table per sweep (the `when` groups of mux2i_1 are side states of its sweeps). A three_state_disable row takes the cell's disable runs, one point per slew, because the disable tables are flat in load. Its rise is the output going from 0 to Z (cell_rise) and its fall from 1 to Z (cell_fall), and it has no transition row, since disable transitions are written as a scalar 0.\n"
    )?;
    writeln!(
        out,
        "Each median is the middle of the pooled changes, or the mean of the two middle ones for an even count, taken once over the changes in percent of the fresh value and once over the changes in ps, so the two medians can come from different points.\n"
    )?;
    writeln!(
        out,
        "The largest change is the one furthest from zero in ps, given with its percentage at that point. Where the percentage furthest from zero lies at another point, the last column gives it with its change in ps there. Percentages grow large where the fresh delay is near zero, as disable delays are at the largest input slews, so the ps figures are the ones to compare.\n"
    )?;
    let header = "| cell | arc class | edge | points | median (%) | median (ps) | largest (ps) | at largest (%) | largest (%) elsewhere |\n|---|---|---|---|---|---|---|---|---|";
    writeln!(out, "### Delay\n\n{header}")?;
    for row in &delay_rows {
        writeln!(out, "{row}")?;
    }
    writeln!(out, "\n### Transition\n\n{header}")?;
    for row in &transition_rows {
        writeln!(out, "{row}")?;
    }

    writeln!(out, "\n## Change per sweep\n")?;
    writeln!(
        out,
        "Every lattice point that the fresh and aged sweep share, the slowest side state. The median is in percent of the fresh value. The largest is the change furthest from zero in ps, with its percentage at that point.\n"
    )?;
    writeln!(
        out,
        "| cell | arc | output edge | points | delay median (%) | delay largest (ps) | transition median (%) | transition largest (ps) | fresh run | aged run |\n|---|---|---|---|---|---|---|---|---|---|"
    )?;
    for (fresh, aged, compared) in &cells {
        for sweep in compared.iter().filter(|c| c.class != DISABLE) {
            let (delay, transition) = (change(&sweep.delay)?, change(&sweep.transition)?);
            writeln!(
                out,
                "| {} | {} | {} | {} | {:+.2} | {:+.2} ({:+.2}%) | {:+.2} | {:+.2} ({:+.2}%) | {} | {} |",
                aged.cell,
                sweep.arc,
                if sweep.output_rises { "rise" } else { "fall" },
                delay.points,
                delay.median_pct,
                delay.largest_ns * 1e3,
                delay.largest_pct,
                transition.median_pct,
                transition.largest_ns * 1e3,
                transition.largest_pct,
                fresh.run,
                aged.run
            )?;
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pairs(fresh: &[f64], aged: &[f64]) -> Vec<Pair> {
        fresh.iter().zip(aged).map(|(f, a)| point(*f, *a).unwrap()).collect()
    }

    #[test]
    fn change_picks_median_and_largest_by_size() {
        let fresh = [1.0, 2.0, 4.0, 10.0];
        let change = change(&pairs(&fresh, &[1.1, 1.9, 4.0, 10.5])).unwrap();
        assert_eq!(change.points, 4);
        assert!((change.largest_ns - 0.5).abs() < 1e-9 && (change.largest_pct - 5.0).abs() < 1e-9, "{change:?}");
        assert!((change.median_pct - 2.5).abs() < 1e-9 && (change.median_ns - 0.05).abs() < 1e-9, "{change:?}");
        let (pct, ns) = change.largest_pct_elsewhere.unwrap();
        assert!((pct - 10.0).abs() < 1e-9 && (ns - 0.1).abs() < 1e-9, "{change:?}");

        // the larger change negative and first
        let change = super::change(&pairs(&fresh, &[1.0, 2.0, 3.4, 10.5])).unwrap();
        assert!((change.largest_ns + 0.6).abs() < 1e-9 && (change.largest_pct + 15.0).abs() < 1e-9, "{change:?}");
        assert_eq!(change.largest_pct_elsewhere, None);
        let change = super::change(&pairs(&fresh, &[1.0, 2.0, 4.5, 9.4])).unwrap();
        assert!((change.largest_ns + 0.6).abs() < 1e-9 && (change.largest_pct + 6.0).abs() < 1e-9, "{change:?}");
        assert!((change.largest_pct_elsewhere.unwrap().0 - 12.5).abs() < 1e-9, "{change:?}");
    }

    #[test]
    fn largest_percentage_elsewhere_only_past_print_resolution() {
        let within = change(&pairs(&[2.0, 1.0], &[2.2, 1.10004])).unwrap();
        assert_eq!(within.largest_pct_elsewhere, None, "{within:?}");
        let past = change(&pairs(&[2.0, 1.0], &[2.2, 1.10006])).unwrap();
        assert!((past.largest_pct_elsewhere.unwrap().0 - 10.006).abs() < 1e-9, "{past:?}");
        assert!((past.largest_ns - 0.2).abs() < 1e-9, "{past:?}");
    }

    #[test]
    fn points_refuse_missing_values() {
        assert!(point(1.0, f64::NAN).is_err());
        assert!(point(f64::INFINITY, 1.0).is_err());
        assert!(point(0.0, 1.0).is_err());
        assert!(point(-0.01, 0.0).is_ok());
        assert!(change(&[]).is_err());
    }
}

/// Errors of one arc class against the kit, each |ours - kit| / |kit| at a kit grid point.
#[derive(Debug, Clone, PartialEq)]
pub struct ClassErrors {
    pub class: String,
    pub errors_pct: Vec<f64>,
}

impl ClassErrors {
    pub fn median_pct(&self) -> f64 {
        let mut sorted = self.errors_pct.clone();
        sorted.sort_by(f64::total_cmp);
        let middle = sorted.len() / 2;
        match sorted.len() {
            0 => f64::NAN,
            n if n % 2 == 1 => sorted[middle],
            _ => (sorted[middle - 1] + sorted[middle]) / 2.0,
        }
    }
}

/// Disable delays are divided by the kit's value or by this, whichever is larger, as in the
/// convention study.
pub const DISABLE_FLOOR_NS: f64 = crate::characterise::disable::STUDY_FLOOR_NS;

fn timing_key(timing: &crate::liberty::Group) -> (String, String, String) {
    let text = |name: &str| timing.attr(name).map(|value| value.text.trim().to_string());
    let related = text("related_pin").unwrap_or_default();
    let kind = text("timing_type").unwrap_or_else(|| "combinational".to_string());
    let sense = text("timing_sense").unwrap_or_default();
    (related, kind, sense)
}

/// Errors of our delay and slew tables against the kit's at the kit's own grid points, per arc
/// class (timing type, delay or slew). Our tables are interpolated at each kit point, by the
/// load index, which for both is the whole net's capacitance. Every timing group of ours without
/// `when` must have its kit counterpart of the same related pin, timing type and sense. Our groups
/// with `when` are left out, because the kit has none on its timing groups and each of ours
/// repeats one side state of a group that is compared.
pub fn kit_class_errors(ours: &crate::liberty::Group, kit: &crate::liberty::Group) -> Result<Vec<ClassErrors>> {
    let mut classes: Vec<ClassErrors> = Vec::new();
    for cell in ours.groups("cell") {
        let name = cell.name().context("a cell without a name")?;
        let kit_cell = kit.group("cell", name).with_context(|| format!("the kit has no cell {name}"))?;
        for pin in cell.groups("pin") {
            let pin_name = pin.name().context("a pin without a name")?;
            for timing in pin.groups("timing").filter(|timing| timing.attr("when").is_none()) {
                let key = timing_key(timing);
                let kit_pin = kit_cell.group("pin", pin_name).with_context(|| format!("the kit's {name} has no pin {pin_name}"))?;
                let kit_timings: Vec<&crate::liberty::Group> =
                    kit_pin.groups("timing").filter(|candidate| candidate.attr("when").is_none() && timing_key(candidate) == key).collect();
                let kit_timing = match kit_timings.as_slice() {
                    [one] => *one,
                    [] => bail!("the kit's {name} {pin_name} has no {} arc from {} ({})", key.1, key.0, key.2),
                    many => bail!("the kit's {name} {pin_name} has {} {} arcs from {} ({}), not one", many.len(), key.1, key.0, key.2),
                };
                // a disable arc's transitions are the scalar 0 in both, and its delays cross zero
                let disable = key.1 == "three_state_disable";
                let tables: &[(&str, &str)] = if disable {
                    &[("cell_rise", "delay"), ("cell_fall", "delay")]
                } else {
                    &[("cell_rise", "delay"), ("cell_fall", "delay"), ("rise_transition", "slew"), ("fall_transition", "slew")]
                };
                for &(table, quantity) in tables {
                    let (Some(ours_group), Some(kit_group)) = (timing.groups(table).next(), kit_timing.groups(table).next()) else {
                        bail!("{name} {pin_name} {} from {}: {table} is missing in ours or the kit's", key.1, key.0);
                    };
                    let ours_table = crate::liberty::Table::from_group(ours_group).with_context(|| format!("{name} {table}"))?;
                    let kit_table = crate::liberty::Table::from_group(kit_group).with_context(|| format!("the kit's {name} {table}"))?;
                    let class = format!("{} {quantity}", key.1);
                    let slot = match classes.iter().position(|entry| entry.class == class) {
                        Some(index) => index,
                        None => {
                            classes.push(ClassErrors { class, errors_pct: Vec::new() });
                            classes.len() - 1
                        }
                    };
                    for (i, slew) in kit_table.index_1.iter().enumerate() {
                        for (j, load) in kit_table.index_2.iter().enumerate() {
                            let kit_value = kit_table.values[i][j];
                            let base = if disable { kit_value.abs().max(DISABLE_FLOOR_NS) } else { kit_value.abs() };
                            if base == 0.0 {
                                bail!("the kit's {name} {table} holds 0 at {slew} ns, {load} pF");
                            }
                            let value = ours_table.interpolate(*slew, *load);
                            classes[slot].errors_pct.push(100.0 * (value - kit_value).abs() / base);
                        }
                    }
                }
            }
        }
    }
    if classes.is_empty() {
        bail!("no timing group to compare with the kit");
    }
    Ok(classes)
}

/// The median error against the kit per arc class of a written library, as markdown.
pub fn kit_median(corner: &crate::config::Corner, lib: &std::path::Path) -> Result<String> {
    let ours = crate::liberty::parse_file(lib)?;
    let stated = crate::liberty::conventions(&ours).with_context(|| format!("in {}", lib.display()))?;
    if (stated.nom_voltage - corner.vdd).abs() > 1e-6 || (stated.nom_temperature - corner.temp).abs() > 1e-6 {
        bail!(
            "{} is for {} V and {} C, and corner {} is {} V and {} C",
            lib.display(),
            stated.nom_voltage,
            stated.nom_temperature,
            corner.name,
            corner.vdd,
            corner.temp
        );
    }
    let kit = crate::liberty::parse_file(&corner.kit_liberty()?)?;
    let classes = kit_class_errors(&ours, &kit)?;
    let mut out = String::new();
    writeln!(out, "# Median error against the kit at {}\n", corner.name)?;
    writeln!(
        out,
        "Generated by `scaledlib kit-median --corner {} --lib {}`; do not edit. Each error is |ours - kit| / |kit| at a grid point of the kit's table of the same cell, arc and table, with our table interpolated there. A disable delay is divided by |kit| or {} ps, whichever is larger, because the kit's 1 to Z delays cross zero at the large slews, and a disable arc's transitions are the scalar 0 in both.\n",
        corner.name,
        lib.display(),
        DISABLE_FLOOR_NS * 1e3
    )?;
    writeln!(out, "| arc class | points | median error (%) |\n|---|---|---|")?;
    for class in &classes {
        writeln!(out, "| {} | {} | {:.2} |", class.class, class.errors_pct.len(), class.median_pct())?;
    }
    Ok(out)
}

/// Round trip of every file, printed as a table row by row; a file that fails is named on stderr
/// and the others still run.
pub fn round_trip_files(libs: &[std::path::PathBuf], cells: &[String], keep: Option<&std::path::Path>) -> Result<()> {
    let mut failed = Vec::new();
    println!("| file | cells | read (MB) | parse (s) | result |\n|---|---|---|---|---|");
    for lib in libs {
        match round_trip_file(lib, cells, keep) {
            Ok(line) => println!("{line}"),
            Err(error) => {
                println!("| {} | | | | fail |", lib.display());
                eprintln!("{}: {error:#}", lib.display());
                failed.push(lib.display().to_string());
            }
        }
    }
    if !failed.is_empty() {
        bail!("the round trip fails on {} of {} files: {}", failed.len(), libs.len(), failed.join(", "));
    }
    Ok(())
}

fn round_trip_file(lib: &std::path::Path, cells: &[String], keep: Option<&std::path::Path>) -> Result<String> {
    let text = std::fs::read_to_string(lib).with_context(|| format!("cannot read Liberty file {}", lib.display()))?;
    let started = std::time::Instant::now();
    let trip = crate::liberty::round_trip(&text, &lib.display().to_string(), cells)?;
    let seconds = started.elapsed().as_secs_f64();
    if let Some(difference) = &trip.difference {
        bail!("the tree read back differs: {difference}");
    }
    if let Some(dir) = keep {
        let name = lib.file_name().context("a Liberty path without a file name")?;
        crate::output::write_atomic(&dir.join(name), &trip.written)?;
    }
    Ok(format!("| {} | {} | {:.1} | {seconds:.2} | identical |", lib.display(), cells.len(), text.len() as f64 / 1e6))
}

/// Median time of `repeat` parses of a Liberty file and the peak resident size of this process.
pub fn parse_timing(lib: &std::path::Path, repeat: u32) -> Result<String> {
    let size = std::fs::metadata(lib).with_context(|| format!("cannot read Liberty file {}", lib.display()))?.len();
    let mut seconds = Vec::new();
    for _ in 0..repeat {
        let started = std::time::Instant::now();
        let library = crate::liberty::parse_file(lib)?;
        seconds.push(started.elapsed().as_secs_f64());
        drop(library);
    }
    seconds.sort_by(f64::total_cmp);
    let median = if seconds.len() % 2 == 1 {
        seconds[seconds.len() / 2]
    } else {
        (seconds[seconds.len() / 2 - 1] + seconds[seconds.len() / 2]) / 2.0
    };

    // peak resident size, in kB
    let status = std::fs::read_to_string("/proc/self/status").context("cannot read /proc/self/status")?;
    let peak_kb: f64 = status
        .lines()
        .find_map(|line| line.strip_prefix("VmHWM:"))
        .and_then(|rest| rest.trim().strip_suffix("kB"))
        .and_then(|number| number.trim().parse().ok())
        .context("/proc/self/status has no VmHWM line in kB")?;
    Ok(format!(
        "| file | size (MB) | parses | median (s) | VmHWM (MB) |\n|---|---|---|---|---|\n| {} | {:.1} | {repeat} | {median:.6} | {:.1} |",
        lib.display(),
        size as f64 / 1e6,
        peak_kb * 1024.0 / 1e6
    ))
}
