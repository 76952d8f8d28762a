use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::path::Path;

use super::grid;
use crate::cell::{CellModel, Sense, TimingType};
use crate::config::{self, Corner};
use crate::liberty::Conventions;
use crate::sim::deck::{self, spice_number};
use crate::sim::runner;

/// One ngspice process: a cell, related pin, output and output edge with all side states.
#[derive(Debug, Clone)]
pub struct Sweep {
    pub cell: String,
    pub arc_index: usize,
    pub related_pin: String,
    pub output: String,
    pub timing_type: TimingType,
    pub timing_sense: Sense,
    pub output_rises: bool,
    pub input_rises: bool,
    pub states: Vec<Vec<(String, bool)>>,
    /// slew index grid, from the kit
    pub grid_1: Vec<f64>,
    /// load index grid: the kit's, or for a three-state output three_state_index of it
    pub grid_2: Vec<f64>,
    /// the output pin's own capacitance, which the load index includes as OpenSTA counts it
    pub load_offset_pf: f64,
    /// ngspice processes that share the slew rows of the lattice
    pub parts: usize,
    /// transistors of the cell, which set how many points one process takes
    pub devices: usize,
}

/// Slew rows first to last of a sweep's lattice, run as one ngspice process, with or
/// without the fixed points.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rows {
    pub first: usize,
    pub last: usize,
    pub fixed: bool,
}

impl Rows {
    pub fn count(&self) -> usize {
        self.last + 1 - self.first
    }
}

/// One process's share of a sweep: its rows of every side state, and the fixed points if it has them.
#[derive(Debug, Clone, PartialEq)]
pub struct Part {
    pub rows: Rows,
    pub result: SweepResult,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct StateResult {
    pub side: Vec<(String, bool)>,
    pub delay: Vec<Vec<f64>>,
    pub transition: Vec<Vec<f64>>,
    pub fixed_delay: Vec<Vec<f64>>,
    pub fixed_transition: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct SweepResult {
    pub related_pin: String,
    pub output: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub output_rises: bool,
    /// the index grids the lattice is built on, which every written table keeps
    pub grid_1: Vec<f64>,
    pub grid_2: Vec<f64>,
    pub lattice_1: Vec<f64>,
    pub lattice_2: Vec<f64>,
    pub fixed_1: Vec<f64>,
    pub fixed_2: Vec<f64>,
    pub load_offset_pf: f64,
    pub states: Vec<StateResult>,
    pub deck: String,
    pub deck_hash: String,
    pub transients: usize,
}

impl Sweep {
    pub fn name(&self) -> String {
        let kind = match self.timing_type {
            TimingType::Combinational => "comb",
            TimingType::ThreeStateEnable => "enable",
            TimingType::ThreeStateDisable => "disable",
        };
        let edge = if self.output_rises { "rise" } else { "fall" };
        format!("{}_{}_{}_{}_{}", self.related_pin, self.output, kind, self.arc_index, edge)
    }

    /// Folder of one part: the sweep's own name when it runs whole.
    pub fn part_name(&self, rows: &Rows) -> String {
        if rows.first == 0 && rows.last + 1 == grid::lattice(&self.grid_1).len() && rows.fixed {
            self.name()
        } else {
            format!("{}_rows{}-{}", self.name(), rows.first, rows.last)
        }
    }

    pub fn row_parts(&self) -> Vec<Rows> {
        split_rows(grid::lattice(&self.grid_1).len(), self.parts)
    }

    /// Moves the load index of a three-state output by the rule of three_state_index.
    pub fn with_own_capacitance(mut self, own_pf: f64) -> Sweep {
        self.grid_2 = three_state_index(&self.grid_2, own_pf);
        self.load_offset_pf = own_pf;
        self
    }
}

/// Most transistors times transients in one ngspice process of a sweep. A sweep of ten transistors
/// and one side state (2930) runs whole, and one of ebufn_8 (38 transistors, 11134) runs as five
/// processes of 68 or 55 points.
pub const PROCESS_DEVICE_POINTS: usize = 3000;

/// Splits the slew rows into contiguous parts, the first parts taking one row more where the
/// rows do not divide evenly, and the last part the fixed points, so that it stays no larger.
pub fn split_rows(rows: usize, parts: usize) -> Vec<Rows> {
    let parts = parts.clamp(1, rows.max(1));
    let base = rows / parts;
    let extra = rows % parts;
    let mut first = 0;
    (0..parts)
        .map(|k| {
            let count = base + usize::from(k < extra);
            let part = Rows { first, last: first + count - 1, fixed: k + 1 == parts };
            first += count;
            part
        })
        .collect()
}

/// Fewest processes whose every part stays within PROCESS_DEVICE_POINTS, and one per row at most.
pub fn part_count(devices: usize, states: usize, rows: usize, columns: usize, fixed_points: usize) -> usize {
    let cost = |part: &Rows| devices * states * (part.count() * columns + if part.fixed { fixed_points } else { 0 });
    (1..=rows)
        .find(|&parts| split_rows(rows, parts).iter().all(|part| cost(part) <= PROCESS_DEVICE_POINTS))
        .unwrap_or(rows)
        .max(1)
}

/// The sweeps of a cell at a corner, with grids from the kit's Liberty of that corner.
pub fn plan(model: &CellModel, kit: &crate::liberty::Group) -> Result<Vec<Sweep>> {
    let mut sweeps = Vec::new();
    for (arc_index, arc) in model.arcs.iter().enumerate() {
        if arc.timing_type == TimingType::ThreeStateDisable {
            continue;
        }
        for output_rises in [true, false] {
            let transitions: Vec<_> = arc.transitions.iter().filter(|t| t.output_rises == output_rises).collect();
            if transitions.is_empty() {
                continue;
            }
            let input_rises = transitions[0].input_rises;
            if transitions.iter().any(|t| t.input_rises != input_rises) {
                bail!("{} {} to {}: one output edge comes from both input edges", model.subckt.name, arc.related_pin, arc.output);
            }
            let delay_table = if output_rises { "cell_rise" } else { "cell_fall" };
            let (grid_1, grid_2) = crate::liberty::table_grid(
                kit,
                &model.subckt.name,
                &arc.output,
                &arc.related_pin,
                arc.timing_type.liberty_name(),
                delay_table,
            )?;
            if grid_1.len() < 2 || grid_2.len() < 2 {
                bail!("{} {}: the kit's grid has fewer than two points on an axis", model.subckt.name, arc.related_pin);
            }
            let parts = part_count(
                model.subckt.devices.len(),
                transitions.len(),
                grid::lattice(&grid_1).len(),
                grid::lattice(&grid_2).len(),
                4,
            );
            sweeps.push(Sweep {
                cell: model.subckt.name.clone(),
                arc_index,
                related_pin: arc.related_pin.clone(),
                output: arc.output.clone(),
                timing_type: arc.timing_type,
                timing_sense: arc.timing_sense,
                output_rises,
                input_rises,
                states: transitions.iter().map(|t| t.side.clone()).collect(),
                grid_1,
                grid_2,
                load_offset_pf: 0.0,
                parts,
                devices: model.subckt.devices.len(),
            });
        }
    }
    Ok(sweeps)
}

struct Point {
    state: usize,
    slew_ns: f64,
    load_pf: f64,
    place: Place,
}

/// Where a printed point belongs: a lattice point, a fixed point, or the k-th point of a list.
#[derive(Debug, Clone, Copy)]
enum Place {
    Lattice(usize, usize),
    Fixed(usize, usize),
    Listed(usize),
}

/// A point simulated apart from the lattice: a side state, a slew and a load index.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ListedPoint {
    pub state: usize,
    pub slew_ns: f64,
    pub load_pf: f64,
}

/// Delay and transition of one simulated point, in ns.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Measure {
    pub delay_ns: f64,
    pub transition_ns: f64,
}

/// What a sweep's deck is run with: the corner, the kit's conventions and the cell's subcircuit.
pub struct Bench<'a> {
    pub corner: &'a Corner,
    pub conventions: &'a Conventions,
    pub subckt: &'a Path,
    pub ports: &'a [String],
}

/// A filled deck with the points it prints, in order.
pub struct Deck {
    pub text: String,
    rows: Rows,
    points: Vec<Point>,
    lattice_1: Vec<f64>,
    lattice_2: Vec<f64>,
    fixed_1: [f64; 2],
    fixed_2: [f64; 2],
}

impl Deck {
    pub fn transients(&self) -> usize {
        self.points.len()
    }
}

/// Smallest external load of a three-state output, as in the kit's own index.
pub const SMALLEST_LOAD_PF: f64 = 0.0005;

/// Load index of a three-state output: the external loads start at 0.5 fF and keep the kit's
/// steps, and the index adds the output's own capacitance, which OpenSTA adds to the net.
pub fn three_state_index(kit_grid: &[f64], own_pf: f64) -> Vec<f64> {
    let first = kit_grid.first().copied().unwrap_or(0.0);
    kit_grid.iter().map(|c| c - first + SMALLEST_LOAD_PF + own_pf).collect()
}

/// Time after the input ramp that an output needs to settle, generous for the slowest corner.
/// It only bounds a run: autostop ends each transient once both measures are taken.
fn settle_ns(load_pf: f64) -> f64 {
    1.0 + 80.0 * load_pf
}

const RAMP_START_NS: f64 = 0.1;
const STEP_PS: f64 = 1.0;

/// Thresholds of a sweep in percent of VDD: delay trigger and target, slew trigger and target,
/// and the share of the input swing between the input edge's slew thresholds.
struct Thresholds {
    input: f64,
    output: f64,
    slew_trig: f64,
    slew_targ: f64,
    ramp_fraction: f64,
}

fn thresholds(sweep: &Sweep, conventions: &Conventions) -> Thresholds {
    let c = conventions;
    let input = if sweep.input_rises { c.input_threshold_pct_rise } else { c.input_threshold_pct_fall };
    let ramp_fraction = if sweep.input_rises {
        c.slew_upper_threshold_pct_rise - c.slew_lower_threshold_pct_rise
    } else {
        c.slew_upper_threshold_pct_fall - c.slew_lower_threshold_pct_fall
    } / 100.0;
    if sweep.output_rises {
        Thresholds {
            input,
            output: c.output_threshold_pct_rise,
            slew_trig: c.slew_lower_threshold_pct_rise,
            slew_targ: c.slew_upper_threshold_pct_rise,
            ramp_fraction,
        }
    } else {
        Thresholds {
            input,
            output: c.output_threshold_pct_fall,
            slew_trig: c.slew_upper_threshold_pct_fall,
            slew_targ: c.slew_lower_threshold_pct_fall,
            ramp_fraction,
        }
    }
}

/// Fills the delay template with every lattice and fixed point of every side state.
pub fn fill_deck(sweep: &Sweep, bench: &Bench) -> Result<Deck> {
    let rows = grid::lattice(&sweep.grid_1).len();
    fill_part_deck(sweep, bench, &Rows { first: 0, last: rows - 1, fixed: true })
}

/// Fills the delay template with the lattice points of the given slew rows of every side state.
pub fn fill_part_deck(sweep: &Sweep, bench: &Bench, rows: &Rows) -> Result<Deck> {
    let lattice_1 = grid::lattice(&sweep.grid_1);
    if rows.first > rows.last || rows.last >= lattice_1.len() {
        bail!("{} {}: rows {} to {} are not in a lattice of {} rows", sweep.cell, sweep.name(), rows.first, rows.last, lattice_1.len());
    }
    let lattice_2 = grid::lattice(&sweep.grid_2);
    let fixed_1 = grid::fixed_points(&sweep.grid_1);
    let fixed_2 = grid::fixed_points(&sweep.grid_2);
    let smallest = lattice_2.iter().chain(fixed_2.iter()).fold(f64::INFINITY, |a, b| a.min(*b));
    check_offset(sweep, smallest)?;

    let mut points = Vec::new();
    for state in 0..sweep.states.len() {
        for (i, s) in lattice_1.iter().enumerate().take(rows.last + 1).skip(rows.first) {
            for (j, c) in lattice_2.iter().enumerate() {
                points.push(Point { state, slew_ns: *s, load_pf: *c, place: Place::Lattice(i, j) });
            }
        }
        if !rows.fixed {
            continue;
        }
        for (i, s) in fixed_1.iter().enumerate() {
            for (j, c) in fixed_2.iter().enumerate() {
                points.push(Point { state, slew_ns: *s, load_pf: *c, place: Place::Fixed(i, j) });
            }
        }
    }
    let text = render(sweep, bench, &points)?;
    Ok(Deck { text, rows: *rows, points, lattice_1, lattice_2, fixed_1, fixed_2 })
}

/// Refuses an output capacitance that is negative, not a number, or not below every load index.
fn check_offset(sweep: &Sweep, smallest_pf: f64) -> Result<()> {
    if !(sweep.load_offset_pf >= 0.0) || smallest_pf - sweep.load_offset_pf <= 0.0 {
        bail!(
            "{} {}: the output's own capacitance {} pF is not below the smallest load index {} pF",
            sweep.cell,
            sweep.name(),
            sweep.load_offset_pf,
            smallest_pf
        );
    }
    Ok(())
}

/// A deck of listed points, each printed once in the order given.
pub struct ListedDeck {
    pub text: String,
    points: Vec<Point>,
}

/// Fills the delay template with the listed points, each at its side state, slew and load index.
pub fn fill_listed_deck(sweep: &Sweep, bench: &Bench, listed: &[ListedPoint]) -> Result<ListedDeck> {
    if listed.is_empty() {
        bail!("{} {}: no point to simulate", sweep.cell, sweep.name());
    }
    if let Some(point) = listed.iter().find(|p| p.state >= sweep.states.len() || !(p.slew_ns > 0.0) || !p.load_pf.is_finite()) {
        bail!(
            "{} {}: point at side state {}, {} ns and {} pF is not a point of the sweep ({} side states)",
            sweep.cell,
            sweep.name(),
            point.state,
            point.slew_ns,
            point.load_pf,
            sweep.states.len()
        );
    }
    check_offset(sweep, listed.iter().fold(f64::INFINITY, |a, p| a.min(p.load_pf)))?;

    // side states in the sweep's order, each point once in its state's block
    let mut points = Vec::new();
    for state in 0..sweep.states.len() {
        for (k, p) in listed.iter().enumerate().filter(|(_, p)| p.state == state) {
            points.push(Point { state, slew_ns: p.slew_ns, load_pf: p.load_pf, place: Place::Listed(k) });
        }
    }
    let text = render(sweep, bench, &points)?;
    Ok(ListedDeck { text, points })
}

/// Reads the printed points of a listed deck back into the order of the list.
pub fn read_listed(sweep: &Sweep, deck: &ListedDeck, printed: &[(String, Vec<f64>)], deck_path: &Path) -> Result<Vec<Measure>> {
    let measured = read_measures(sweep, &deck.points, printed, deck_path)?;
    let mut out = vec![None; deck.points.len()];
    for (point, measure) in deck.points.iter().zip(measured) {
        if let Place::Listed(k) = point.place {
            out[k] = Some(measure);
        }
    }
    out.into_iter().enumerate().map(|(k, m)| m.with_context(|| format!("{}: listed point {k} was not read", deck_path.display()))).collect()
}

/// Runs a listed deck in its own folder.
pub fn run_listed(sweep: &Sweep, bench: &Bench, dir: &Path, listed: &[ListedPoint]) -> Result<Vec<Measure>> {
    let deck = fill_listed_deck(sweep, bench, listed)?;
    prepare(dir, bench, &deck.text)?;
    let log = runner::run_deck(dir, "points", &deck.text)?;
    let printed = log.points(&["delay", "transition"])?;
    read_listed(sweep, &deck, &printed, &log.deck).map_err(|error| anyhow::anyhow!("{error:#}\n{}", log.tail(20)))
}

/// The delay template filled with the given points.
fn render(sweep: &Sweep, bench: &Bench, points: &[Point]) -> Result<String> {
    let vdd = bench.corner.vdd;
    let levels = thresholds(sweep, bench.conventions);
    let side_pins: Vec<String> = sweep.states[0].iter().map(|(name, _)| name.clone()).collect();
    let states: Vec<minijinja::Value> = sweep
        .states
        .iter()
        .enumerate()
        .map(|(k, side)| {
            let pins: Vec<minijinja::Value> = side
                .iter()
                .map(|(name, high)| minijinja::context! { name => name, volts => if *high { vdd } else { 0.0 } })
                .collect();
            let state_points: Vec<minijinja::Value> = points
                .iter()
                .filter(|p| p.state == k)
                .map(|p| {
                    let ramp_ns = p.slew_ns / levels.ramp_fraction;
                    minijinja::context! {
                        ramp_start => spice_number(RAMP_START_NS * 1e-9),
                        ramp_end => spice_number((RAMP_START_NS + ramp_ns) * 1e-9),
                        load => spice_number((p.load_pf - sweep.load_offset_pf) * 1e-12),
                        stop => spice_number((RAMP_START_NS + ramp_ns + settle_ns(p.load_pf)) * 1e-9),
                        slew_ns => spice_number(p.slew_ns),
                        load_pf => spice_number(p.load_pf),
                    }
                })
                .collect();
            minijinja::context! { label => state_label(side), levels => pins, points => state_points }
        })
        .collect();

    let hold_output = match sweep.timing_type {
        TimingType::ThreeStateEnable => Some(if sweep.output_rises { 0.0 } else { vdd }),
        _ => None,
    };
    let context = minijinja::context! {
        timing_type => sweep.timing_type.liberty_name(),
        cell => sweep.cell.clone(),
        related_pin => sweep.related_pin.clone(),
        output => sweep.output.clone(),
        output_edge => if sweep.output_rises { "RISE" } else { "FALL" },
        input_edge => if sweep.input_rises { "RISE" } else { "FALL" },
        corner => bench.corner.name.clone(),
        models => config::model_library()?.to_string_lossy(),
        process => bench.corner.process.clone(),
        subckt => bench.subckt.file_name().context("the subcircuit path has no file name")?.to_string_lossy(),
        temp => bench.corner.temp,
        vdd => vdd,
        side_pins => side_pins,
        ports => bench.ports.to_vec(),
        hold_output => hold_output,
        input_threshold => spice_number(vdd * levels.input / 100.0),
        output_threshold => spice_number(vdd * levels.output / 100.0),
        slew_trig => spice_number(vdd * levels.slew_trig / 100.0),
        slew_targ => spice_number(vdd * levels.slew_targ / 100.0),
        start_level => if sweep.input_rises { 0.0 } else { vdd },
        end_level => if sweep.input_rises { vdd } else { 0.0 },
        step => format!("{STEP_PS}p"),
        states => states,
    };
    deck::render("delay.sp.j2", context)
}

/// Places each printed point's delay and transition in its state's lattice rows or fixed points.
/// The markers must name every expected point once, in order.
pub fn read_points(sweep: &Sweep, deck: &Deck, printed: &[(String, Vec<f64>)], deck_path: &Path) -> Result<Vec<StateResult>> {
    let measured = read_measures(sweep, &deck.points, printed, deck_path)?;
    let n1 = deck.rows.count();
    let n2 = deck.lattice_2.len();
    let fixed = if deck.rows.fixed { vec![vec![f64::NAN; 2]; 2] } else { Vec::new() };
    let mut results: Vec<StateResult> = sweep
        .states
        .iter()
        .map(|side| StateResult {
            side: side.clone(),
            delay: vec![vec![f64::NAN; n2]; n1],
            transition: vec![vec![f64::NAN; n2]; n1],
            fixed_delay: fixed.clone(),
            fixed_transition: fixed.clone(),
        })
        .collect();

    for (point, measure) in deck.points.iter().zip(measured) {
        let state = &mut results[point.state];
        match point.place {
            Place::Fixed(i, j) => {
                state.fixed_delay[i][j] = measure.delay_ns;
                state.fixed_transition[i][j] = measure.transition_ns;
            }
            Place::Lattice(i, j) => {
                state.delay[i - deck.rows.first][j] = measure.delay_ns;
                state.transition[i - deck.rows.first][j] = measure.transition_ns;
            }
            Place::Listed(_) => bail!("{}: a listed point in a lattice deck", deck_path.display()),
        }
    }
    Ok(results)
}

/// Each printed point's delay and transition in ns, in the deck's order. The markers must name
/// every expected point once, in order.
fn read_measures(sweep: &Sweep, points: &[Point], printed: &[(String, Vec<f64>)], deck_path: &Path) -> Result<Vec<Measure>> {
    if printed.len() != points.len() {
        bail!("{}: {} points expected, {} printed", deck_path.display(), points.len(), printed.len());
    }
    let time_unit = 1e-9;
    let mut measured = Vec::with_capacity(points.len());
    for (point, (marker, values)) in points.iter().zip(printed) {
        let expected = format!("{} {} {}", state_label(&sweep.states[point.state]), spice_number(point.slew_ns), spice_number(point.load_pf));
        if !marker.eq_ignore_ascii_case(&expected) && !markers_match(marker, &expected) {
            bail!("{}: point '{}' printed where '{}' was expected", deck_path.display(), marker, expected);
        }
        let [delay, transition] = values.as_slice() else {
            bail!("{}: point {expected} has {} measures, not a delay and a transition", deck_path.display(), values.len());
        };
        let delay = delay / time_unit;
        let transition = transition / time_unit;
        if !(transition > 0.0) || !delay.is_finite() {
            bail!("{}: point {} gave delay {} ns and transition {} ns", deck_path.display(), expected, delay, transition);
        }
        measured.push(Measure { delay_ns: delay, transition_ns: transition });
    }
    Ok(measured)
}

/// Runs every part of a sweep in turn, merges them, and splits the lattice where it bends.
pub fn run_sweep(sweep: &Sweep, bench: &Bench, run_dir: &Path) -> Result<SweepResult> {
    let parts = sweep.row_parts().iter().map(|rows| run_part(sweep, bench, run_dir, rows)).collect::<Result<Vec<_>>>()?;
    let mut result = merge(parts)?;
    for round in 0..grid::REFINE_ROUNDS {
        let Some(refinement) = plan_refinement(sweep, &result, round) else { break };
        let parts = (0..refinement.parts.len()).map(|part| run_refinement(sweep, bench, run_dir, &refinement, part)).collect::<Result<Vec<_>>>()?;
        result = apply_refinement(result, &refinement, parts)?;
    }
    Ok(result)
}

/// One round of splitting a sweep's lattice: the axes with the middle of every bent interval
/// added, and the new points of every side state, run in parts of at most
/// PROCESS_DEVICE_POINTS device points.
#[derive(Debug, Clone, PartialEq)]
pub struct Refinement {
    pub round: usize,
    pub lattice_1: Vec<f64>,
    pub lattice_2: Vec<f64>,
    pub points: Vec<ListedPoint>,
    pub parts: Vec<std::ops::Range<usize>>,
}

/// The points of one part of a refinement, as simulated.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct RefinedPart {
    pub deck: String,
    pub deck_hash: String,
    pub measures: Vec<Measure>,
}

impl HasHash for RefinedPart {
    fn hash(&self) -> &str {
        &self.deck_hash
    }
}

/// The next round of splitting, judged on every side state's delay and transition, or None
/// when no interval of either axis is bent.
pub fn plan_refinement(sweep: &Sweep, result: &SweepResult, round: usize) -> Option<Refinement> {
    let mut along_load: Vec<Vec<f64>> = Vec::new();
    let mut along_slew: Vec<Vec<f64>> = Vec::new();
    for state in &result.states {
        for values in [&state.delay, &state.transition] {
            along_load.extend(values.iter().cloned());
            along_slew.extend((0..result.lattice_2.len()).map(|j| values.iter().map(|row| row[j]).collect()));
        }
    }
    let bent_1 = grid::bent_intervals(&result.lattice_1, &along_slew);
    let bent_2 = grid::bent_intervals(&result.lattice_2, &along_load);
    if !bent_1.contains(&true) && !bent_2.contains(&true) {
        return None;
    }
    let lattice_1 = grid::split(&result.lattice_1, &bent_1);
    let lattice_2 = grid::split(&result.lattice_2, &bent_2);

    let mut points = Vec::new();
    for state in 0..result.states.len() {
        for slew_ns in &lattice_1 {
            for load_pf in &lattice_2 {
                if !(result.lattice_1.contains(slew_ns) && result.lattice_2.contains(load_pf)) {
                    points.push(ListedPoint { state, slew_ns: *slew_ns, load_pf: *load_pf });
                }
            }
        }
    }
    let per_process = (PROCESS_DEVICE_POINTS / sweep.devices.max(1)).max(1);
    let parts = (0..points.len()).step_by(per_process).map(|start| start..(start + per_process).min(points.len())).collect();
    Some(Refinement { round, lattice_1, lattice_2, points, parts })
}

/// Runs one part of a refinement in its own folder, or reuses its unchanged result.
pub fn run_refinement(sweep: &Sweep, bench: &Bench, run_dir: &Path, refinement: &Refinement, part: usize) -> Result<RefinedPart> {
    let range = refinement.parts.get(part).with_context(|| format!("{}: refinement {} has no part {part}", sweep.name(), refinement.round))?;
    let listed = &refinement.points[range.clone()];
    let deck = fill_listed_deck(sweep, bench, listed)?;
    let dir = run_dir.join(format!("{}_split{}_{part}", sweep.name(), refinement.round + 1));
    let hash = prepare(&dir, bench, &deck.text)?;
    let cached = dir.join("result.json");
    if let Some(result) = reuse::<RefinedPart>(&cached, &hash) {
        return Ok(result);
    }
    let log = runner::run_deck(&dir, "sweep", &deck.text)?;
    let printed = log.points(&["delay", "transition"])?;
    let measures = read_listed(sweep, &deck, &printed, &log.deck).map_err(|error| anyhow::anyhow!("{error:#}\n{}", log.tail(20)))?;
    let result = RefinedPart { deck: log.deck.to_string_lossy().into_owned(), deck_hash: hash, measures };
    crate::output::write_atomic(&cached, serde_json::to_string(&result)?)?;
    Ok(result)
}

/// The result on the split lattice, each point from the earlier lattice or from the parts.
pub fn apply_refinement(result: SweepResult, refinement: &Refinement, parts: Vec<RefinedPart>) -> Result<SweepResult> {
    if parts.len() != refinement.parts.len() {
        bail!("refinement {} of {} has {} parts, not {}", refinement.round, result.deck, parts.len(), refinement.parts.len());
    }
    let mut measured: Vec<Measure> = Vec::with_capacity(refinement.points.len());
    for (part, range) in parts.iter().zip(&refinement.parts) {
        if part.measures.len() != range.len() {
            bail!("{}: {} points measured, {} expected", part.deck, part.measures.len(), range.len());
        }
        measured.extend(&part.measures);
    }
    let old = |axis: &[f64], x: f64| axis.iter().position(|y| *y == x);
    let mut states = Vec::with_capacity(result.states.len());
    for (k, state) in result.states.iter().enumerate() {
        let mut delay = Vec::with_capacity(refinement.lattice_1.len());
        let mut transition = Vec::with_capacity(refinement.lattice_1.len());
        for slew_ns in &refinement.lattice_1 {
            let mut delay_row = Vec::with_capacity(refinement.lattice_2.len());
            let mut transition_row = Vec::with_capacity(refinement.lattice_2.len());
            for load_pf in &refinement.lattice_2 {
                let (d, t) = match (old(&result.lattice_1, *slew_ns), old(&result.lattice_2, *load_pf)) {
                    (Some(i), Some(j)) => (state.delay[i][j], state.transition[i][j]),
                    _ => {
                        let point = ListedPoint { state: k, slew_ns: *slew_ns, load_pf: *load_pf };
                        let index = refinement.points.iter().position(|p| *p == point).context("a point of the split lattice was not simulated")?;
                        (measured[index].delay_ns, measured[index].transition_ns)
                    }
                };
                delay_row.push(d);
                transition_row.push(t);
            }
            delay.push(delay_row);
            transition.push(transition_row);
        }
        states.push(StateResult { delay, transition, ..state.clone() });
    }
    let decks: Vec<&str> = parts.iter().map(|part| part.deck.as_str()).collect();
    let hashes: Vec<&str> = parts.iter().map(|part| part.deck_hash.as_str()).collect();
    Ok(SweepResult {
        lattice_1: refinement.lattice_1.clone(),
        lattice_2: refinement.lattice_2.clone(),
        states,
        deck: format!("{}, {}", result.deck, decks.join(", ")),
        deck_hash: format!("{},{}", result.deck_hash, hashes.join(",")),
        transients: result.transients + refinement.points.len(),
        ..result
    })
}

/// Makes a run folder holding a copy of the cell's subcircuit, and hashes the deck with it.
fn prepare(dir: &Path, bench: &Bench, text: &str) -> Result<String> {
    std::fs::create_dir_all(dir)?;
    let subckt_name = bench.subckt.file_name().context("the subcircuit path has no file name")?;
    let local_subckt = dir.join(subckt_name);
    std::fs::copy(bench.subckt, &local_subckt).with_context(|| format!("cannot copy {}", bench.subckt.display()))?;
    deck::deck_hash(text, &[&local_subckt])
}

/// Runs one part of a sweep in its own folder, or reuses its stored result when nothing it depends on changed.
pub fn run_part(sweep: &Sweep, bench: &Bench, run_dir: &Path, rows: &Rows) -> Result<Part> {
    let deck = fill_part_deck(sweep, bench, rows)?;

    let sweep_dir = run_dir.join(sweep.part_name(rows));
    let hash = prepare(&sweep_dir, bench, &deck.text)?;
    let cached = sweep_dir.join("result.json");
    if let Some(result) = reuse::<SweepResult>(&cached, &hash) {
        return Ok(Part { rows: *rows, result });
    }

    let log = runner::run_deck(&sweep_dir, "sweep", &deck.text)?;
    let printed = log.points(&["delay", "transition"])?;
    let states = read_points(sweep, &deck, &printed, &log.deck).map_err(|error| anyhow::anyhow!("{error:#}\n{}", log.tail(20)))?;

    let result = SweepResult {
        related_pin: sweep.related_pin.clone(),
        output: sweep.output.clone(),
        timing_type: sweep.timing_type.liberty_name().to_string(),
        timing_sense: sweep.timing_sense.liberty_name().to_string(),
        output_rises: sweep.output_rises,
        grid_1: sweep.grid_1.clone(),
        grid_2: sweep.grid_2.clone(),
        lattice_1: deck.lattice_1.clone(),
        lattice_2: deck.lattice_2.clone(),
        fixed_1: deck.fixed_1.to_vec(),
        fixed_2: deck.fixed_2.to_vec(),
        load_offset_pf: sweep.load_offset_pf,
        states,
        deck: log.deck.to_string_lossy().into_owned(),
        deck_hash: hash,
        transients: deck.transients(),
    };
    crate::output::write_atomic(&cached, serde_json::to_string(&result)?)?;
    Ok(Part { rows: *rows, result })
}

/// Joins the parts of a sweep into the result of one process over the whole lattice. The parts
/// must agree on everything but their rows, cover every row exactly once, and exactly one of
/// them must hold the fixed points. The merged result names every part's deck and hash.
pub fn merge(mut parts: Vec<Part>) -> Result<SweepResult> {
    parts.sort_by_key(|part| part.rows.first);
    let Some(first) = parts.first() else { bail!("a sweep has no part") };
    let reference = &first.result;
    let decks = parts.iter().map(|part| part.result.deck.as_str()).collect::<Vec<_>>().join(", ");

    // the same sweep in every part
    for part in &parts[1..] {
        let other = &part.result;
        let differs = [
            ("the arc", (&other.related_pin, &other.output, &other.timing_type, &other.timing_sense)
                != (&reference.related_pin, &reference.output, &reference.timing_type, &reference.timing_sense)),
            ("the output edge", other.output_rises != reference.output_rises),
            ("the index grids", other.grid_1 != reference.grid_1 || other.grid_2 != reference.grid_2),
            ("the lattice", other.lattice_1 != reference.lattice_1 || other.lattice_2 != reference.lattice_2),
            ("the fixed points", other.fixed_1 != reference.fixed_1 || other.fixed_2 != reference.fixed_2),
            ("the load offset", other.load_offset_pf.to_bits() != reference.load_offset_pf.to_bits()),
            ("the side states", !other.states.iter().map(|s| &s.side).eq(reference.states.iter().map(|s| &s.side))),
        ];
        if let Some((what, _)) = differs.iter().find(|(_, differs)| *differs) {
            bail!("the parts {} and {} of one sweep differ in {what}", reference.deck, other.deck);
        }
    }

    // each part's own shape
    let rows = reference.lattice_1.len();
    let columns = reference.lattice_2.len();
    for part in &parts {
        let deck = &part.result.deck;
        if part.rows.first > part.rows.last || part.rows.last >= rows {
            bail!("{deck}: rows {} to {} are not in a lattice of {rows} rows", part.rows.first, part.rows.last);
        }
        let fixed_rows = if part.rows.fixed { 2 } else { 0 };
        for state in &part.result.states {
            let shaped = |values: &Vec<Vec<f64>>, count: usize, width: usize| values.len() == count && values.iter().all(|row| row.len() == width);
            if !shaped(&state.delay, part.rows.count(), columns) || !shaped(&state.transition, part.rows.count(), columns) {
                bail!("{deck}: side state {} does not hold {} rows of {columns} points", state_label(&state.side), part.rows.count());
            }
            if !shaped(&state.fixed_delay, fixed_rows, 2) || !shaped(&state.fixed_transition, fixed_rows, 2) {
                bail!("{deck}: side state {} does not hold {fixed_rows} rows of fixed points", state_label(&state.side));
            }
        }
    }

    // every row once, and the fixed points once
    let mut owner: Vec<Option<&str>> = vec![None; rows];
    for part in &parts {
        for row in part.rows.first..=part.rows.last {
            if let Some(other) = owner[row] {
                bail!("row {row} (slew {} ns) is in two parts, {other} and {}", reference.lattice_1[row], part.result.deck);
            }
            owner[row] = Some(&part.result.deck);
        }
    }
    if let Some(row) = owner.iter().position(Option::is_none) {
        bail!("row {row} (slew {} ns) is in none of the parts {decks}", reference.lattice_1[row]);
    }
    let holders: Vec<&Part> = parts.iter().filter(|part| part.rows.fixed).collect();
    let [holder] = holders.as_slice() else {
        bail!("{} parts hold the fixed points, not one: {decks}", holders.len());
    };

    let mut merged = reference.clone();
    for (k, state) in merged.states.iter_mut().enumerate() {
        state.delay = parts.iter().flat_map(|part| part.result.states[k].delay.clone()).collect();
        state.transition = parts.iter().flat_map(|part| part.result.states[k].transition.clone()).collect();
        state.fixed_delay = holder.result.states[k].fixed_delay.clone();
        state.fixed_transition = holder.result.states[k].fixed_transition.clone();
    }
    merged.deck = decks;
    merged.deck_hash = parts.iter().map(|part| part.result.deck_hash.as_str()).collect::<Vec<_>>().join(",");
    merged.transients = parts.iter().map(|part| part.result.transients).sum();
    Ok(merged)
}

/// Gathers the parts of `sweeps` sweeps from finished runs, each tagged with its sweep's place,
/// and merges each sweep's parts. A sweep with a failed part fails with that part's error.
pub fn gather(sweeps: usize, outcomes: Vec<(usize, Result<Part>)>) -> Result<Vec<Result<SweepResult>>> {
    Ok(group(sweeps, outcomes)?.into_iter().map(|parts| parts.and_then(merge)).collect())
}

/// Finished runs grouped by the place of their sweep, in the order given; the first failed run
/// of a sweep stands for it.
pub fn group<T>(sweeps: usize, outcomes: Vec<(usize, Result<T>)>) -> Result<Vec<Result<Vec<T>>>> {
    let mut groups: Vec<Result<Vec<T>>> = (0..sweeps).map(|_| Ok(Vec::new())).collect();
    for (place, outcome) in outcomes {
        let Some(slot) = groups.get_mut(place) else { bail!("a part names sweep {place} of {sweeps}") };
        match (slot.as_mut(), outcome) {
            (Ok(done), Ok(part)) => done.push(part),
            (Ok(_), Err(error)) => *slot = Err(error),
            (Err(_), _) => {}
        }
    }
    Ok(groups)
}

/// A stored result is reused only when the deck, its included files and ngspice are unchanged.
pub fn reuse<T: serde::de::DeserializeOwned + HasHash>(path: &Path, hash: &str) -> Option<T> {
    let text = std::fs::read_to_string(path).ok()?;
    let result: T = serde_json::from_str(&text).ok()?;
    (result.hash() == hash).then_some(result)
}

pub trait HasHash {
    fn hash(&self) -> &str;
}

impl HasHash for SweepResult {
    fn hash(&self) -> &str {
        &self.deck_hash
    }
}

/// ngspice echoes numbers in its own format (1E-11), so markers are compared by value.
fn markers_match(printed: &str, expected: &str) -> bool {
    let a: Vec<&str> = printed.split_whitespace().collect();
    let b: Vec<&str> = expected.split_whitespace().collect();
    if a.len() != b.len() || a.is_empty() {
        return false;
    }
    a.iter().zip(&b).all(|(x, y)| match (x.parse::<f64>(), y.parse::<f64>()) {
        (Ok(u), Ok(v)) => (u - v).abs() <= 1e-9 * v.abs().max(1e-30),
        _ => x.eq_ignore_ascii_case(y),
    })
}

pub fn state_label(side: &[(String, bool)]) -> String {
    if side.is_empty() {
        return "none".to_string();
    }
    side.iter().map(|(name, high)| format!("{}={}", name, u8::from(*high))).collect::<Vec<_>>().join("/")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn markers_compare_by_value() {
        assert!(markers_match("A=0/B=1 1E-11 2.5E-03", "A=0/B=1 1.000000e-11 2.500000e-3"));
        assert!(!markers_match("A=0/B=1 1E-11 2.5E-03", "A=0/B=1 1.000000e-11 2.600000e-3"));
        assert!(!markers_match("A=1/B=1 1E-11 2.5E-03", "A=0/B=1 1.000000e-11 2.500000e-3"));
        assert!(!markers_match("A=0 1E-11", "A=0 1E-11 2"));
    }

    #[test]
    fn labels_name_every_side_pin() {
        assert_eq!(state_label(&[("B".into(), false), ("C".into(), true)]), "B=0/C=1");
        assert_eq!(state_label(&[]), "none");
    }
}
