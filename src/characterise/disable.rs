use anyhow::{Context, Result, anyhow, bail};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::grid;
use super::sweep::{Bench, HasHash, reuse, state_label};
use crate::cell::{CellModel, Sense, TimingType, read_subckt};
use crate::config::{self, Corner};
use crate::liberty::{Conventions, Group, Table};
use crate::output::write_atomic;
use crate::sim::deck::{self, spice_number};
use crate::sim::runner::{self, RunLog};

/// Furthest a settled level may lie from its rail, as a share of VDD.
pub const SETTLED_LIMIT: f64 = 0.1;

/// Voltage step of the on-resistance run, as a share of VDD: the whole move that the settled
/// level may make, so that the resistance is the chord over it and not the slope at the rail,
/// where the driver is strongest.
pub const STEP_SHARE: f64 = 0.1;

/// The study divides by the kit's value or by this, whichever is larger, because the kit's
/// 1 to Z delays cross zero at the large slews. The project's 5% and 2 ps bounds meet at 40 ps.
pub const STUDY_FLOOR_NS: f64 = 0.04;

/// Bound of the second simulation: 5% or 2 ps, whichever is larger.
pub const SECOND_PCT: f64 = 5.0;
pub const SECOND_NS: f64 = 0.002;

const RAMP_START_NS: f64 = 0.1;
const STEP_PS: f64 = 1.0;

/// Time after the enable ramp for the output to reach its threshold. A run that needs longer
/// fails its measure, and is not retried.
const SETTLE_NS: f64 = 2.0;

/// The waveform file of the second simulation's transient at the slew of this index.
fn waveform_file(index: usize) -> String {
    format!("waveforms_{}.txt", index + 1)
}

/// The resistor as a multiple of the on-resistance, and the output move that ends the delay.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Convention {
    pub multiple: f64,
    /// percent of VDD from the settled level
    pub threshold_pct: f64,
}

/// The variant that `scaledlib study disable` picked at tt_025C_1v80, used at every corner.
impl Default for Convention {
    fn default() -> Convention {
        Convention { multiple: 20.0, threshold_pct: 10.0 }
    }
}

impl Convention {
    pub fn label(&self) -> String {
        format!("r{}_t{}", self.multiple, self.threshold_pct)
    }

    fn check(&self) -> Result<()> {
        if !(self.multiple > 0.0 && self.multiple.is_finite()) {
            bail!("a resistor of {} times the on-resistance is not a load", self.multiple);
        }
        if !(self.threshold_pct > 0.0 && self.threshold_pct < 50.0) {
            bail!("a threshold of {}% of VDD is outside 0 to 50%", self.threshold_pct);
        }
        Ok(())
    }
}

/// The variants of the convention study: 5, 10 and 20 times the on-resistance, 10% and 20% of VDD.
pub const STUDY_VARIANTS: [Convention; 6] = [
    Convention { multiple: 5.0, threshold_pct: 10.0 },
    Convention { multiple: 5.0, threshold_pct: 20.0 },
    Convention { multiple: 10.0, threshold_pct: 10.0 },
    Convention { multiple: 10.0, threshold_pct: 20.0 },
    Convention { multiple: 20.0, threshold_pct: 10.0 },
    Convention { multiple: 20.0, threshold_pct: 20.0 },
];

/// One ngspice process: a cell's disable arc and output edge at every slew.
#[derive(Debug, Clone)]
pub struct DisableSweep {
    pub cell: String,
    pub arc_index: usize,
    pub related_pin: String,
    pub output: String,
    pub timing_sense: Sense,
    /// true for 0 to Z, which is cell_rise
    pub output_rises: bool,
    pub input_rises: bool,
    pub side: Vec<(String, bool)>,
    /// the kit's index grids of the arc
    pub grid_1: Vec<f64>,
    pub grid_2: Vec<f64>,
    pub slews: Vec<f64>,
    pub fixed_slews: Vec<f64>,
}

impl DisableSweep {
    pub fn name(&self, convention: &Convention) -> String {
        let edge = if self.output_rises { "rise" } else { "fall" };
        format!("{}_{}_disable_{}_{}_{}", self.related_pin, self.output, self.arc_index, edge, convention.label())
    }

    /// Level of the output while it is driven, before the edge.
    pub fn driven_high(&self) -> bool {
        !self.output_rises
    }

    /// The kit's own slews and no fixed points, as the convention study runs them.
    pub fn kit_slews(mut self) -> DisableSweep {
        self.slews = self.grid_1.clone();
        self.fixed_slews.clear();
        self
    }
}

/// The disable sweeps of a cell, on the slew lattice of the kit's grid of each arc.
pub fn plan(model: &CellModel, kit: &Group) -> Result<Vec<DisableSweep>> {
    let cell = &model.subckt.name;
    let mut sweeps = Vec::new();
    for (arc_index, arc) in model.arcs.iter().enumerate() {
        if arc.timing_type != TimingType::ThreeStateDisable {
            continue;
        }
        for output_rises in [true, false] {
            let transitions: Vec<_> = arc.transitions.iter().filter(|t| t.output_rises == output_rises).collect();
            let [transition] = transitions.as_slice() else {
                bail!(
                    "{cell} {} to {}: {} side states give the {} edge, and the disable measurement takes exactly one",
                    arc.related_pin,
                    arc.output,
                    transitions.len(),
                    if output_rises { "0 to Z" } else { "1 to Z" }
                );
            };
            let table = if output_rises { "cell_rise" } else { "cell_fall" };
            let (grid_1, grid_2) =
                crate::liberty::table_grid(kit, cell, &arc.output, &arc.related_pin, TimingType::ThreeStateDisable.liberty_name(), table)?;
            if grid_1.len() < 2 {
                bail!("{cell} {}: the kit's disable grid has fewer than two slews", arc.related_pin);
            }
            sweeps.push(DisableSweep {
                cell: cell.clone(),
                arc_index,
                related_pin: arc.related_pin.clone(),
                output: arc.output.clone(),
                timing_sense: arc.timing_sense,
                output_rises,
                input_rises: transition.input_rises,
                side: transition.side.clone(),
                slews: grid::lattice(&grid_1),
                fixed_slews: grid::fixed_points(&grid_1).to_vec(),
                grid_1,
                grid_2,
            });
        }
    }
    Ok(sweeps)
}

/// Distance of a settled level from the rail of its driven level, as a share of VDD.
pub fn settled_share(driven_high: bool, settled_v: f64, vdd: f64) -> f64 {
    let rail = if driven_high { vdd } else { 0.0 };
    (settled_v - rail).abs() / vdd
}

/// Refuses a run whose output settled more than SETTLED_LIMIT of VDD from its rail.
pub fn judge_settled(cell: &str, corner: &str, driven_high: bool, settled_v: f64, vdd: f64) -> Result<f64> {
    let share = settled_share(driven_high, settled_v, vdd);
    if !(share <= SETTLED_LIMIT) {
        bail!(
            "{cell} at {corner}: the driven {} settled at {settled_v:.4} V, {:.2}% of VDD from its rail, more than {}%, so the run is refused",
            u8::from(driven_high),
            share * 100.0,
            SETTLED_LIMIT * 100.0
        );
    }
    Ok(share)
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct OnResistance {
    pub cell: String,
    pub output: String,
    /// output driven to 0, through the pull-down
    pub low_ohm: f64,
    pub high_ohm: f64,
    pub step_v: f64,
    pub deck_hash: String,
}

impl OnResistance {
    pub fn at(&self, driven_high: bool) -> f64 {
        if driven_high { self.high_ohm } else { self.low_ohm }
    }
}

impl HasHash for OnResistance {
    fn hash(&self) -> &str {
        &self.deck_hash
    }
}

struct OnLevel {
    driven_high: bool,
    label: String,
    rail: f64,
    stepped: f64,
}

/// The on-resistance deck of a cell: each level driven by its side state, then the output source
/// stepped from the rail by STEP_SHARE of VDD towards the middle, R_on = -dV / dI.
pub struct OnDeck {
    pub text: String,
    cell: String,
    output: String,
    step_v: f64,
    levels: Vec<OnLevel>,
}

fn edge_sweep(sweeps: &[DisableSweep], output_rises: bool) -> Result<&DisableSweep> {
    let found: Vec<&DisableSweep> = sweeps.iter().filter(|s| s.output_rises == output_rises).collect();
    match found.as_slice() {
        [one] => Ok(one),
        _ => bail!(
            "{} disable sweeps of the {} edge, and the on-resistance run takes exactly one",
            found.len(),
            if output_rises { "0 to Z" } else { "1 to Z" }
        ),
    }
}

fn volts(side: &[(String, bool)], vdd: f64) -> Vec<minijinja::Value> {
    side.iter()
        .map(|(name, high)| minijinja::context! { name => name, volts => if *high { vdd } else { 0.0 } })
        .collect()
}

fn setup_context(bench: &Bench, cell: &str) -> Result<minijinja::Value> {
    Ok(minijinja::context! {
        cell => cell,
        corner => bench.corner.name.clone(),
        models => config::model_library()?.to_string_lossy(),
        process => bench.corner.process.clone(),
        subckt => bench.subckt.file_name().context("the subcircuit path has no file name")?.to_string_lossy(),
        temp => bench.corner.temp,
        vdd => bench.corner.vdd,
        ports => bench.ports.to_vec(),
    })
}

pub fn on_resistance_deck(sweeps: &[DisableSweep], bench: &Bench) -> Result<OnDeck> {
    let low = edge_sweep(sweeps, true)?;
    let high = edge_sweep(sweeps, false)?;
    if low.related_pin != high.related_pin || low.input_rises != high.input_rises || low.output != high.output {
        bail!("{}: the two disable edges come from different pins or enable edges", low.cell);
    }
    let vdd = bench.corner.vdd;
    let step_v = vdd * STEP_SHARE;
    let levels = vec![
        OnLevel { driven_high: false, label: state_label(&low.side), rail: 0.0, stepped: step_v },
        OnLevel { driven_high: true, label: state_label(&high.side), rail: vdd, stepped: vdd - step_v },
    ];
    let level_values: Vec<minijinja::Value> = [(&levels[0], low), (&levels[1], high)]
        .iter()
        .map(|(level, sweep)| {
            minijinja::context! {
                driven => if level.driven_high { "high" } else { "low" },
                label => level.label.clone(),
                side => volts(&sweep.side, vdd),
                rail => spice_number(level.rail),
                stepped => spice_number(level.stepped),
                step => spice_number(level.stepped - level.rail),
            }
        })
        .collect();
    let side_pins: Vec<minijinja::Value> = low.side.iter().map(|(name, _)| minijinja::context! { name => name, volts => 0.0 }).collect();
    let context = minijinja::context! {
        kind => "on_resistance",
        output => low.output.clone(),
        related_pin => low.related_pin.clone(),
        enabled_level => if low.input_rises { 0.0 } else { vdd },
        side_pins => side_pins,
        levels => level_values,
        ..setup_context(bench, &low.cell)?
    };
    let text = deck::render("disable.sp.j2", context)?;
    Ok(OnDeck { text, cell: low.cell.clone(), output: low.output.clone(), step_v, levels })
}

/// The printed marker and the expected one, word by word, numbers by value.
fn same_marker(printed: &str, expected: &str) -> bool {
    let a: Vec<&str> = printed.split_whitespace().collect();
    let b: Vec<&str> = expected.split_whitespace().collect();
    a.len() == b.len()
        && a.iter().zip(&b).all(|(x, y)| match (x.parse::<f64>(), y.parse::<f64>()) {
            (Ok(u), Ok(v)) => (u - v).abs() <= 1e-9 * v.abs().max(1e-30),
            _ => x.eq_ignore_ascii_case(y),
        })
}

/// The on-resistance of each level from the two currents printed before its marker.
pub fn read_on_resistance(deck: &OnDeck, log: &RunLog, deck_hash: String) -> Result<OnResistance> {
    let printed = log.points(&["rail_current", "step_current"])?;
    if printed.len() != deck.levels.len() {
        bail!("{}: {} on-resistance levels expected, {} printed", log.deck.display(), deck.levels.len(), printed.len());
    }
    let mut ohms = [f64::NAN; 2];
    for (level, (marker, currents)) in deck.levels.iter().zip(&printed) {
        let word = if level.driven_high { "high" } else { "low" };
        let expected = format!("{word} {}", level.label);
        if !same_marker(marker, &expected) {
            bail!("{}: level '{marker}' printed where '{expected}' was expected", log.deck.display());
        }
        let [rail, stepped] = currents.as_slice() else {
            bail!("{}: level {expected} has {} currents, not two", log.deck.display(), currents.len());
        };
        let ohm = -(level.stepped - level.rail) / (stepped - rail);
        if !(ohm > 0.0 && ohm.is_finite()) {
            bail!(
                "{}: the driven {word} of {} gave {rail} A at the rail and {stepped} A after the step, which is no on-resistance",
                log.deck.display(),
                deck.cell
            );
        }
        ohms[usize::from(level.driven_high)] = ohm;
    }
    Ok(OnResistance { cell: deck.cell.clone(), output: deck.output.clone(), low_ohm: ohms[0], high_ohm: ohms[1], step_v: deck.step_v, deck_hash })
}

/// Runs the on-resistance deck of a cell in its own folder, or reuses its unchanged result.
pub fn on_resistance(sweeps: &[DisableSweep], bench: &Bench, run_dir: &Path) -> Result<OnResistance> {
    let deck = on_resistance_deck(sweeps, bench)?;
    let dir = run_dir.join(format!("on_resistance_{}", deck.output));
    let hash = prepare(&dir, bench.subckt, &deck.text)?;
    let cached = dir.join("result.json");
    if let Some(result) = reuse::<OnResistance>(&cached, &hash) {
        return Ok(result);
    }
    let log = runner::run_deck(&dir, "on_resistance", &deck.text)?;
    let result = read_on_resistance(&deck, &log, hash).map_err(|error| anyhow!("{error:#}\n{}", log.tail(20)))?;
    write_atomic(&cached, serde_json::to_string(&result)?)?;
    Ok(result)
}

fn copy_subckt(dir: &Path, subckt: &Path) -> Result<PathBuf> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot make run folder {}", dir.display()))?;
    let local = dir.join(subckt.file_name().context("the subcircuit path has no file name")?);
    std::fs::copy(subckt, &local).with_context(|| format!("cannot copy {}", subckt.display()))?;
    Ok(local)
}

fn prepare(dir: &Path, subckt: &Path, text: &str) -> Result<String> {
    let local = copy_subckt(dir, subckt)?;
    deck::deck_hash(text, &[&local])
}

struct DisablePoint {
    fixed: bool,
    slew_ns: f64,
}

pub struct DisableDeck {
    pub text: String,
    pub resistor_ohm: f64,
    points: Vec<DisablePoint>,
}

impl DisableDeck {
    pub fn transients(&self) -> usize {
        self.points.len()
    }
}

/// Input threshold and the share of the swing between the slew thresholds, of the enable edge.
fn input_levels(conventions: &Conventions, input_rises: bool) -> (f64, f64) {
    let c = conventions;
    if input_rises {
        (c.input_threshold_pct_rise, (c.slew_upper_threshold_pct_rise - c.slew_lower_threshold_pct_rise) / 100.0)
    } else {
        (c.input_threshold_pct_fall, (c.slew_upper_threshold_pct_fall - c.slew_lower_threshold_pct_fall) / 100.0)
    }
}

pub fn fill_deck(sweep: &DisableSweep, bench: &Bench, on: &OnResistance, convention: &Convention) -> Result<DisableDeck> {
    convention.check()?;
    if on.cell != sweep.cell || on.output != sweep.output {
        bail!("the on-resistance of {} {} was given for {} {}", on.cell, on.output, sweep.cell, sweep.output);
    }
    if sweep.slews.is_empty() || sweep.slews.iter().chain(&sweep.fixed_slews).any(|s| !(*s > 0.0)) {
        bail!("{} {}: the slews {:?} and {:?} are not a sweep", sweep.cell, sweep.name(convention), sweep.slews, sweep.fixed_slews);
    }
    let vdd = bench.corner.vdd;
    let resistor_ohm = convention.multiple * on.at(sweep.driven_high());
    let (input_pct, ramp_fraction) = input_levels(bench.conventions, sweep.input_rises);

    let points: Vec<DisablePoint> = sweep
        .slews
        .iter()
        .map(|s| DisablePoint { fixed: false, slew_ns: *s })
        .chain(sweep.fixed_slews.iter().map(|s| DisablePoint { fixed: true, slew_ns: *s }))
        .collect();
    let point_values: Vec<minijinja::Value> = points
        .iter()
        .map(|p| {
            let ramp_end = RAMP_START_NS + p.slew_ns / ramp_fraction;
            minijinja::context! {
                kind => if p.fixed { "fixed" } else { "lattice" },
                slew_ns => spice_number(p.slew_ns),
                ramp_end => spice_number(ramp_end * 1e-9),
                stop => spice_number((ramp_end + SETTLE_NS) * 1e-9),
            }
        })
        .collect();

    let context = minijinja::context! {
        kind => "sweep",
        related_pin => sweep.related_pin.clone(),
        output => sweep.output.clone(),
        output_edge => if sweep.output_rises { "RISE" } else { "FALL" },
        input_edge => if sweep.input_rises { "RISE" } else { "FALL" },
        side_pins => volts(&sweep.side, vdd),
        start_level => if sweep.input_rises { 0.0 } else { vdd },
        end_level => if sweep.input_rises { vdd } else { 0.0 },
        far_level => if sweep.output_rises { vdd } else { 0.0 },
        resistor => spice_number(resistor_ohm),
        ramp_start => spice_number(RAMP_START_NS * 1e-9),
        direction => if sweep.output_rises { "+" } else { "-" },
        threshold => spice_number(vdd * convention.threshold_pct / 100.0),
        input_threshold => spice_number(vdd * input_pct / 100.0),
        step => format!("{STEP_PS}p"),
        points => point_values,
        ..setup_context(bench, &sweep.cell)?
    };
    let text = deck::render("disable.sp.j2", context)?;
    Ok(DisableDeck { text, resistor_ohm, points })
}

/// The settled level in volts and the delay in ns of every point, in deck order.
pub fn read_points(deck: &DisableDeck, log: &RunLog) -> Result<Vec<(f64, f64)>> {
    let printed = log.points(&["settled", "delay"])?;
    if printed.len() != deck.points.len() {
        bail!("{}: {} disable points expected, {} printed", log.deck.display(), deck.points.len(), printed.len());
    }
    let mut values = Vec::with_capacity(printed.len());
    for (point, (marker, measured)) in deck.points.iter().zip(&printed) {
        let expected = format!("{} {}", if point.fixed { "fixed" } else { "lattice" }, spice_number(point.slew_ns));
        if !same_marker(marker, &expected) {
            bail!("{}: point '{marker}' printed where '{expected}' was expected", log.deck.display());
        }
        let [settled, delay] = measured.as_slice() else {
            bail!("{}: point {expected} has {} measures, not a settled level and a delay", log.deck.display(), measured.len());
        };
        if !settled.is_finite() || !delay.is_finite() {
            bail!("{}: point {expected} settled at {settled} V with a delay of {delay} s", log.deck.display());
        }
        values.push((*settled, delay * 1e9));
    }
    Ok(values)
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct DisableResult {
    pub cell: String,
    pub related_pin: String,
    pub output: String,
    pub timing_sense: String,
    /// true for 0 to Z, written as cell_rise
    pub output_rises: bool,
    pub input_rises: bool,
    pub side: Vec<(String, bool)>,
    pub grid_1: Vec<f64>,
    pub grid_2: Vec<f64>,
    pub slews: Vec<f64>,
    pub delays: Vec<f64>,
    pub fixed_slews: Vec<f64>,
    pub fixed_delays: Vec<f64>,
    pub convention: Convention,
    pub on_resistance_ohm: f64,
    pub resistor_ohm: f64,
    /// level before the edge, of the run furthest from its rail
    pub settled_v: f64,
    pub vdd: f64,
    pub deck: String,
    pub deck_hash: String,
    pub transients: usize,
}

impl HasHash for DisableResult {
    fn hash(&self) -> &str {
        &self.deck_hash
    }
}

impl DisableResult {
    pub fn settled_share(&self) -> f64 {
        settled_share(!self.output_rises, self.settled_v, self.vdd)
    }

    /// The delay at every slew repeated along the load index, since no capacitor loads the run.
    pub fn flat_table(&self, index_2: &[f64]) -> Table {
        Table {
            index_1: self.slews.clone(),
            index_2: index_2.to_vec(),
            values: self.delays.iter().map(|d| vec![*d; index_2.len()]).collect(),
        }
    }

    /// The delay at one simulated slew, which must be one of the sweep's, exactly.
    pub fn delay_at(&self, slew_ns: f64) -> Result<f64> {
        self.slews
            .iter()
            .zip(&self.delays)
            .chain(self.fixed_slews.iter().zip(&self.fixed_delays))
            .find(|(s, _)| **s == slew_ns)
            .map(|(_, d)| *d)
            .with_context(|| format!("{} {} to {}: no run at slew {slew_ns} ns", self.cell, self.related_pin, self.output))
    }
}

fn simulate(sweep: &DisableSweep, bench: &Bench, on: &OnResistance, convention: &Convention, run_dir: &Path) -> Result<DisableResult> {
    let deck = fill_deck(sweep, bench, on, convention)?;
    let dir = run_dir.join(sweep.name(convention));
    let hash = prepare(&dir, bench.subckt, &deck.text)?;
    let cached = dir.join("result.json");
    if let Some(result) = reuse::<DisableResult>(&cached, &hash) {
        return Ok(result);
    }

    let log = runner::run_deck(&dir, "disable", &deck.text)?;
    let points = read_points(&deck, &log).map_err(|error| anyhow!("{error:#}\n{}", log.tail(20)))?;
    let vdd = bench.corner.vdd;
    let settled_v = points
        .iter()
        .map(|(settled, _)| *settled)
        .fold(f64::NAN, |worst, v| {
            if worst.is_nan() || settled_share(sweep.driven_high(), v, vdd) > settled_share(sweep.driven_high(), worst, vdd) { v } else { worst }
        });
    let delays: Vec<f64> = points.iter().map(|(_, d)| *d).collect();
    let (lattice, fixed) = delays.split_at(sweep.slews.len());

    let result = DisableResult {
        cell: sweep.cell.clone(),
        related_pin: sweep.related_pin.clone(),
        output: sweep.output.clone(),
        timing_sense: sweep.timing_sense.liberty_name().to_string(),
        output_rises: sweep.output_rises,
        input_rises: sweep.input_rises,
        side: sweep.side.clone(),
        grid_1: sweep.grid_1.clone(),
        grid_2: sweep.grid_2.clone(),
        slews: sweep.slews.clone(),
        delays: lattice.to_vec(),
        fixed_slews: sweep.fixed_slews.clone(),
        fixed_delays: fixed.to_vec(),
        convention: *convention,
        on_resistance_ohm: on.at(sweep.driven_high()),
        resistor_ohm: deck.resistor_ohm,
        settled_v,
        vdd,
        deck: log.deck.to_string_lossy().into_owned(),
        deck_hash: hash,
        transients: deck.transients(),
    };
    write_atomic(&cached, serde_json::to_string(&result)?)?;
    Ok(result)
}

/// Runs one disable sweep in its own folder, or reuses its unchanged result, and refuses it when
/// the output settled too far from its rail.
pub fn run_disable(sweep: &DisableSweep, bench: &Bench, on: &OnResistance, convention: &Convention, run_dir: &Path) -> Result<DisableResult> {
    let result = simulate(sweep, bench, on, convention, run_dir)?;
    judge_settled(&sweep.cell, &bench.corner.name, sweep.driven_high(), result.settled_v, bench.corner.vdd)?;
    Ok(result)
}

/// Splits the slews of a disable run where its delay bends, as the sweeps split their lattice,
/// each round a run of its own in a folder below the run's, and joins the new slews in order.
pub fn split_disable(sweep: &DisableSweep, bench: &Bench, on: &OnResistance, convention: &Convention, run_dir: &Path, mut result: DisableResult) -> Result<DisableResult> {
    for round in 0..grid::REFINE_ROUNDS {
        let bent = grid::bent_intervals(&result.slews, std::slice::from_ref(&result.delays));
        let added: Vec<f64> = grid::split(&result.slews, &bent).into_iter().filter(|slew| !result.slews.contains(slew)).collect();
        if added.is_empty() {
            break;
        }
        let part = DisableSweep { slews: added, fixed_slews: Vec::new(), ..sweep.clone() };
        let dir = run_dir.join(format!("{}_split{}", sweep.name(convention), round + 1));
        let found = run_disable(&part, bench, on, convention, &dir)?;
        result = join_disable(result, found)?;
    }
    Ok(result)
}

/// A disable run with the slews of a second run of the same arc added in order.
pub fn join_disable(first: DisableResult, second: DisableResult) -> Result<DisableResult> {
    if (&first.cell, &first.related_pin, &first.output, first.output_rises) != (&second.cell, &second.related_pin, &second.output, second.output_rises) {
        bail!("the disable runs {} and {} are of different arcs", first.deck, second.deck);
    }
    if first.resistor_ohm.to_bits() != second.resistor_ohm.to_bits() {
        bail!("the disable runs {} and {} load the output with different resistors", first.deck, second.deck);
    }
    let mut points: Vec<(f64, f64)> = first.slews.iter().copied().zip(first.delays.iter().copied()).collect();
    for (slew, delay) in second.slews.iter().zip(&second.delays) {
        if points.iter().any(|(known, _)| known == slew) {
            bail!("slew {slew} ns is in both {} and {}", first.deck, second.deck);
        }
        points.push((*slew, *delay));
    }
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    let driven_high = !first.output_rises;
    let settled_v = if settled_share(driven_high, second.settled_v, first.vdd) > settled_share(driven_high, first.settled_v, first.vdd) {
        second.settled_v
    } else {
        first.settled_v
    };
    Ok(DisableResult {
        slews: points.iter().map(|(slew, _)| *slew).collect(),
        delays: points.iter().map(|(_, delay)| *delay).collect(),
        settled_v,
        deck: format!("{}, {}", first.deck, second.deck),
        deck_hash: format!("{},{}", first.deck_hash, second.deck_hash),
        transients: first.transients + second.transients,
        ..first
    })
}

// convention study

/// The kit's disable delay table of one edge, read for the study's comparison only.
pub fn kit_disable_table(kit: &Group, cell: &str, output: &str, related_pin: &str, output_rises: bool) -> Result<Table> {
    let name = if output_rises { "cell_rise" } else { "cell_fall" };
    let pin = kit
        .group("cell", cell)
        .with_context(|| format!("{} has no cell {cell}", kit.label()))?
        .group("pin", output)
        .with_context(|| format!("cell {cell} has no pin {output}"))?;
    let mut found = Vec::new();
    for timing in pin.groups("timing") {
        let kind = timing.attr("timing_type").map(|v| v.text.as_str());
        let related = timing.attr("related_pin").is_some_and(|v| v.text.split_whitespace().any(|p| p == related_pin));
        if kind == Some(TimingType::ThreeStateDisable.liberty_name()) && related {
            found.extend(timing.groups(name));
        }
    }
    match found.as_slice() {
        [group] => Table::from_group(group).with_context(|| format!("{name} of {cell} {related_pin} to {output}")),
        _ => bail!("{cell} {related_pin} to {output} has {} three_state_disable {name} tables in the kit, not one", found.len()),
    }
}

/// Error of our delay at every point of the kit's table, in percent of the kit's value or of
/// STUDY_FLOOR_NS, whichever is larger. Our delay does not depend on the load.
pub fn kit_errors(result: &DisableResult, kit: &Table) -> Result<Vec<f64>> {
    let mut errors = Vec::new();
    for (i, slew) in kit.index_1.iter().enumerate() {
        let ours = result.delay_at(*slew)?;
        for kit_ns in &kit.values[i] {
            errors.push((ours - kit_ns).abs() / kit_ns.abs().max(STUDY_FLOOR_NS) * 100.0);
        }
    }
    Ok(errors)
}

pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() || values.iter().any(|v| !v.is_finite()) {
        bail!("no median of {} values, or of values that are not numbers", values.len());
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let n = sorted.len();
    Ok(if n % 2 == 1 { sorted[n / 2] } else { 0.5 * (sorted[n / 2 - 1] + sorted[n / 2]) })
}

/// Index of the smallest median among the variants whose settled levels stay within the limit.
pub fn pick(variants: &[(f64, bool)]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, (median, within)) in variants.iter().enumerate() {
        if *within && best.is_none_or(|b| *median < variants[b].0) {
            best = Some(index);
        }
    }
    best
}

#[derive(Debug, Clone)]
pub struct StudyRow {
    pub convention: Convention,
    pub cell: String,
    pub rise: DisableResult,
    pub fall: DisableResult,
    pub errors: Vec<f64>,
    pub median_pct: f64,
}

impl StudyRow {
    pub fn within(&self) -> bool {
        self.rise.settled_share() <= SETTLED_LIMIT && self.fall.settled_share() <= SETTLED_LIMIT
    }
}

#[derive(Debug, Clone)]
pub struct StudyVariant {
    pub convention: Convention,
    pub median_pct: f64,
    pub within: bool,
}

pub struct Study {
    pub corner: Corner,
    pub conventions: Conventions,
    pub on: Vec<OnResistance>,
    pub rows: Vec<StudyRow>,
    pub variants: Vec<StudyVariant>,
    pub picked: Option<usize>,
    subckts: Vec<(String, PathBuf, Vec<String>)>,
    run_root: PathBuf,
}

fn study_dir(build: &Path, corner: &str) -> PathBuf {
    build.join("study").join("disable").join(corner)
}

/// Runs every variant on every cell at the kit's own slews and compares each with the kit's
/// disable tables. Every run lies under BUILD/study/disable/CORNER/.
pub fn study(corner: &Corner, cells: &[String], variants: &[Convention], build: &Path, jobs: usize) -> Result<Study> {
    if corner.is_aged() {
        bail!("corner {} is aged, and the study runs the kit's subcircuits", corner.name);
    }
    if cells.is_empty() || variants.is_empty() {
        bail!("the study needs at least one cell and one variant");
    }
    let kit = crate::liberty::parse_file(&corner.kit_liberty()?)?;
    let conventions = crate::liberty::conventions(&kit)?;
    let run_root = study_dir(build, &corner.name);

    let mut subckts = Vec::new();
    let mut plans = Vec::new();
    for cell in cells {
        let file = super::write_kit_subckt(cell, &run_root.join("netlist"))?;
        let model = CellModel::from_subckt(read_subckt(&std::fs::read_to_string(&file)?, cell)?)?;
        let sweeps: Vec<DisableSweep> = plan(&model, &kit)?.into_iter().map(DisableSweep::kit_slews).collect();
        if sweeps.is_empty() {
            bail!("{cell} has no three_state_disable arc");
        }
        subckts.push((cell.clone(), file, model.subckt.ports.clone()));
        plans.push(sweeps);
    }
    let bench = |k: usize| Bench { corner, conventions: &conventions, subckt: &subckts[k].1, ports: &subckts[k].2 };

    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs.max(1)).build()?;
    let on: Vec<OnResistance> = pool.install(|| {
        plans
            .par_iter()
            .enumerate()
            .map(|(k, sweeps)| on_resistance(sweeps, &bench(k), &run_root.join(&subckts[k].0)))
            .collect::<Result<Vec<_>>>()
    })?;

    let mut work = Vec::new();
    for (v, _) in variants.iter().enumerate() {
        for (k, sweeps) in plans.iter().enumerate() {
            for sweep in sweeps {
                work.push((v, k, sweep));
            }
        }
    }
    let results: Vec<DisableResult> = pool.install(|| {
        work.par_iter()
            .map(|(v, k, sweep)| simulate(sweep, &bench(*k), &on[*k], &variants[*v], &run_root.join(&subckts[*k].0)))
            .collect::<Result<Vec<_>>>()
    })?;

    let mut rows = Vec::new();
    let mut summary = Vec::new();
    for (v, convention) in variants.iter().enumerate() {
        let mut pooled = Vec::new();
        let mut within = true;
        for (k, (cell, _, _)) in subckts.iter().enumerate() {
            let of_cell: Vec<&DisableResult> =
                work.iter().zip(&results).filter(|((wv, wk, _), _)| *wv == v && *wk == k).map(|(_, r)| r).collect();
            let [rise, fall] = [true, false].map(|edge| of_cell.iter().find(|r| r.output_rises == edge).copied());
            let (Some(rise), Some(fall)) = (rise, fall) else {
                bail!("{cell}: the study has no run of one of the disable edges");
            };
            let mut errors = Vec::new();
            for result in [rise, fall] {
                let table = kit_disable_table(&kit, cell, &result.output, &result.related_pin, result.output_rises)?;
                errors.extend(kit_errors(result, &table)?);
            }
            let row = StudyRow {
                convention: *convention,
                cell: cell.clone(),
                rise: rise.clone(),
                fall: fall.clone(),
                median_pct: median(&errors)?,
                errors,
            };
            within &= row.within();
            pooled.extend(row.errors.iter().copied());
            rows.push(row);
        }
        summary.push(StudyVariant { convention: *convention, median_pct: median(&pooled)?, within });
    }
    let picked = pick(&summary.iter().map(|s| (s.median_pct, s.within)).collect::<Vec<_>>());
    Ok(Study { corner: corner.clone(), conventions, on, rows, variants: summary, picked, subckts, run_root })
}

/// The study of three-state cells at a fresh corner, printed as markdown, then the second simulation
/// of each cell at the convention of every run against its testbench in `testbenches`.
pub fn study_and_second_simulation(corner: &Corner, cells: &[String], build: &Path, testbenches: &Path, jobs: usize) -> Result<()> {
    for cell in cells {
        if !config::CELL_SET.contains(&cell.as_str()) {
            bail!("{cell} is not in the cell set");
        }
        let testbench = testbenches.join(format!("{cell}.sp"));
        std::fs::File::open(&testbench).with_context(|| format!("cannot read the testbench {}", testbench.display()))?;
    }
    let outputs = [study_dir(build, &corner.name)];
    super::flow::preflight(&[corner], &super::flow::Needs::everything(), None, &outputs)?;
    let study = study(corner, cells, &STUDY_VARIANTS, build, jobs)?;
    println!("{}", study.table());
    let picked = study.picked()?;
    let product = Convention::default();
    println!("picked here: {} times the on-resistance, {}% of VDD", picked.multiple, picked.threshold_pct);
    println!("second simulation at the convention of every run: {} times, {}% of VDD\n", product.multiple, product.threshold_pct);
    let mut missed = Vec::new();
    for cell in cells {
        let report = study.second_simulation(cell, &product, &testbenches.join(format!("{cell}.sp")))?;
        println!("{}", report.table());
        if !report.passed() {
            missed.push(cell.clone());
        }
    }
    if !missed.is_empty() {
        bail!("the second simulation of the disable delay misses on {}", missed.join(", "));
    }
    Ok(())
}

impl Study {
    pub fn picked(&self) -> Result<Convention> {
        self.picked.map(|k| self.variants[k].convention).with_context(|| {
            format!("no variant keeps every settled level within {}% of VDD of its rail at {}", SETTLED_LIMIT * 100.0, self.corner.name)
        })
    }

    pub fn table(&self) -> String {
        let mut out = String::new();
        let _ = writeln!(out, "| cell | R_on driven 0 (ohm) | R_on driven 1 (ohm) |\n|---|---|---|");
        for on in &self.on {
            let _ = writeln!(out, "| {} | {:.1} | {:.1} |", on.cell, on.low_ohm, on.high_ohm);
        }
        let _ = writeln!(
            out,
            "\n| R / R_on | threshold (% VDD) | cell | settled 0 to Z (V) | settled 1 to Z (V) | furthest from rail (% VDD) | median error (%) |\n|---|---|---|---|---|---|---|"
        );
        for row in &self.rows {
            let _ = writeln!(
                out,
                "| {} | {} | {} | {:.4} | {:.4} | {:.2} | {:.1} |",
                row.convention.multiple,
                row.convention.threshold_pct,
                row.cell,
                row.rise.settled_v,
                row.fall.settled_v,
                row.rise.settled_share().max(row.fall.settled_share()) * 100.0,
                row.median_pct
            );
        }
        let _ = writeln!(out, "\n| R / R_on | threshold (% VDD) | class median error (%) | settled within {}% | picked |\n|---|---|---|---|---|", SETTLED_LIMIT * 100.0);
        for (k, variant) in self.variants.iter().enumerate() {
            let _ = writeln!(
                out,
                "| {} | {} | {:.1} | {} | {} |",
                variant.convention.multiple,
                variant.convention.threshold_pct,
                variant.median_pct,
                if variant.within { "yes" } else { "no" },
                if self.picked == Some(k) { "yes" } else { "" }
            );
        }
        let _ = writeln!(
            out,
            "\nError at each kit point is |ours - kit| / max(|kit|, {} ps), over both edges and all {} kit points of each table, at {}.",
            STUDY_FLOOR_NS * 1e3,
            self.rows.first().map_or(0, |r| r.errors.len() / 2),
            self.corner.name
        );
        out
    }

    /// The second simulation of one cell at one of the study's variants, from its testbench.
    pub fn second_simulation(&self, cell: &str, convention: &Convention, testbench: &Path) -> Result<SecondReport> {
        let row = self
            .rows
            .iter()
            .find(|r| r.cell == cell && r.convention == *convention)
            .with_context(|| format!("{cell} at {} is not in the study", convention.label()))?;
        let (_, subckt, ports) = self.subckts.iter().find(|(name, _, _)| name == cell).context("a studied cell without its subcircuit")?;
        let bench = Bench { corner: &self.corner, conventions: &self.conventions, subckt, ports };
        second_simulation(&[row.rise.clone(), row.fall.clone()], &bench, testbench, &self.run_root.join(cell).join("second"))
    }
}

// second simulation

/// One bench of a disable testbench, named on a line `*@ bench NAME PIN OUTPUT INPUT_EDGE OUTPUT_EDGE`,
/// where the output edge rise is 0 to Z.
#[derive(Debug, Clone, PartialEq)]
pub struct TestbenchBench {
    pub name: String,
    pub related_pin: String,
    pub output: String,
    pub input_rises: bool,
    pub output_rises: bool,
}

#[derive(Debug, Clone)]
pub struct Testbench {
    pub ports: Vec<String>,
    pub benches: Vec<TestbenchBench>,
    pub text: String,
}

fn edge_word(word: &str) -> Result<bool> {
    match word {
        "rise" => Ok(true),
        "fall" => Ok(false),
        _ => bail!("'{word}' is not an edge (rise or fall)"),
    }
}

// the check writes these itself
const DECK_LINES: [&str; 10] = [".control", ".endc", ".end", ".lib", ".include", ".temp", ".option", ".options", ".tran", ".param"];

pub fn read_testbench(text: &str) -> Result<Testbench> {
    let mut ports = None;
    let mut benches: Vec<TestbenchBench> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let place = || format!("line {}", number + 1);
        let trimmed = line.trim();
        if let Some(rest) = trimmed.strip_prefix("*@") {
            let words: Vec<&str> = rest.split_whitespace().collect();
            match words.as_slice() {
                ["ports", names @ ..] if !names.is_empty() && ports.is_none() => {
                    ports = Some(names.iter().map(|n| n.to_string()).collect::<Vec<_>>());
                }
                ["bench", name, pin, output, input_edge, output_edge] => {
                    if !name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
                        bail!("{}: bench name '{name}' is not lower case letters, digits and _", place());
                    }
                    if benches.iter().any(|b| b.name == *name) {
                        bail!("{}: bench {name} is named twice", place());
                    }
                    benches.push(TestbenchBench {
                        name: name.to_string(),
                        related_pin: pin.to_string(),
                        output: output.to_string(),
                        input_rises: edge_word(input_edge).with_context(place)?,
                        output_rises: edge_word(output_edge).with_context(place)?,
                    });
                }
                _ => bail!("{}: '{trimmed}' is neither one ports line nor a bench line", place()),
            }
            continue;
        }
        let first = trimmed.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
        if DECK_LINES.contains(&first.as_str()) {
            bail!("{}: the testbench holds '{first}', which the check writes itself", place());
        }
    }
    let ports = ports.context("the testbench declares no ports")?;
    if benches.is_empty() {
        bail!("the testbench declares no bench");
    }
    Ok(Testbench { ports, benches, text: text.to_string() })
}

pub fn read_waveforms(text: &str, names: &[String]) -> Result<(Vec<f64>, Vec<Vec<f64>>)> {
    let mut lines = text.lines();
    let header: Vec<&str> = lines.next().context("the waveform file is empty")?.split_whitespace().collect();
    let expected: Vec<String> = std::iter::once("time".to_string()).chain(names.iter().cloned()).collect();
    if header.len() != expected.len() || header.iter().zip(&expected).any(|(h, e)| !h.eq_ignore_ascii_case(e)) {
        bail!("the waveform file names {:?}, not {:?}", header, expected);
    }
    let mut time = Vec::new();
    let mut columns = vec![Vec::new(); names.len()];
    for (number, line) in lines.enumerate() {
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|word| word.parse::<f64>().ok().filter(|v| v.is_finite()))
            .collect::<Option<Vec<_>>>()
            .with_context(|| format!("waveform line {} is garbled: '{line}'", number + 2))?;
        if values.len() != names.len() + 1 {
            bail!("waveform line {} has {} values, not {}", number + 2, values.len(), names.len() + 1);
        }
        if time.last().is_some_and(|t| values[0] < *t) {
            bail!("waveform line {} goes back in time", number + 2);
        }
        time.push(values[0]);
        for (column, value) in columns.iter_mut().zip(&values[1..]) {
            column.push(*value);
        }
    }
    if time.len() < 2 {
        bail!("the waveform file holds {} time points", time.len());
    }
    Ok((time, columns))
}

/// First time a waveform passes a level in the given direction, interpolated between samples.
pub fn crossing(time: &[f64], values: &[f64], level: f64, rising: bool) -> Option<f64> {
    (1..values.len()).find_map(|k| {
        let (a, b) = (values[k - 1], values[k]);
        let passed = if rising { a < level && b >= level } else { a > level && b <= level };
        passed.then(|| time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1]))
    })
}

/// One disable edge to simulate again, as the sweep ran it or as the library describes it.
#[derive(Debug, Clone, PartialEq)]
pub struct DisableEdge {
    pub related_pin: String,
    pub output: String,
    /// true for 0 to Z
    pub output_rises: bool,
    pub input_rises: bool,
}

impl DisableEdge {
    fn describe(&self) -> String {
        format!("{} to {} {}", self.related_pin, self.output, if self.output_rises { "rise" } else { "fall" })
    }
}

impl From<&DisableResult> for DisableEdge {
    fn from(result: &DisableResult) -> DisableEdge {
        DisableEdge {
            related_pin: result.related_pin.clone(),
            output: result.output.clone(),
            output_rises: result.output_rises,
            input_rises: result.input_rises,
        }
    }
}

/// What the second simulation gave for one edge at one slew.
#[derive(Debug, Clone)]
pub struct SecondEdge {
    pub bench: String,
    pub output_rises: bool,
    pub slew_ns: f64,
    pub second_ns: f64,
    pub second_on_ohm: f64,
    pub second_resistor_ohm: f64,
    pub second_settled_v: f64,
}

impl SecondEdge {
    pub fn allowed_ns(&self) -> f64 {
        grid::allowed(self.second_ns, SECOND_PCT, SECOND_NS)
    }

    pub fn error_ns(&self, delay_ns: f64) -> f64 {
        delay_ns - self.second_ns
    }

    /// The one comparison of the check, for the sweep's delay and the library's alike.
    pub fn agrees(&self, delay_ns: f64) -> bool {
        self.error_ns(delay_ns).abs() <= self.allowed_ns()
    }
}

/// The second simulation of an edge beside the sweep's run of it.
#[derive(Debug, Clone)]
pub struct SecondRow {
    pub bench: String,
    pub output_rises: bool,
    pub slew_ns: f64,
    pub delay_ns: f64,
    pub second_ns: f64,
    pub on_resistance_ohm: f64,
    pub second_on_ohm: f64,
    pub second_resistor_ohm: f64,
    pub second_settled_v: f64,
}

impl SecondRow {
    pub fn new(second: SecondEdge, delay_ns: f64, on_resistance_ohm: f64) -> SecondRow {
        let SecondEdge { bench, output_rises, slew_ns, second_ns, second_on_ohm, second_resistor_ohm, second_settled_v } = second;
        SecondRow { bench, output_rises, slew_ns, delay_ns, second_ns, on_resistance_ohm, second_on_ohm, second_resistor_ohm, second_settled_v }
    }

    /// The second simulation's own figures.
    pub fn second(&self) -> SecondEdge {
        SecondEdge {
            bench: self.bench.clone(),
            output_rises: self.output_rises,
            slew_ns: self.slew_ns,
            second_ns: self.second_ns,
            second_on_ohm: self.second_on_ohm,
            second_resistor_ohm: self.second_resistor_ohm,
            second_settled_v: self.second_settled_v,
        }
    }

    pub fn error_ns(&self) -> f64 {
        self.second().error_ns(self.delay_ns)
    }

    pub fn allowed_ns(&self) -> f64 {
        self.second().allowed_ns()
    }

    pub fn passed(&self) -> bool {
        self.second().agrees(self.delay_ns)
    }
}

#[derive(Debug, Clone)]
pub struct SecondReport {
    pub cell: String,
    pub corner: String,
    /// every run is compared at each of these, in order
    pub slews: Vec<f64>,
    /// run by run, each at every slew
    pub rows: Vec<SecondRow>,
}

impl SecondReport {
    pub fn passed(&self) -> bool {
        !self.rows.is_empty() && self.rows.iter().all(SecondRow::passed)
    }

    pub fn table(&self) -> String {
        let mut out = String::from(
            "| cell | corner | edge | slew (ns) | R_on sweep (ohm) | R_on op (ohm) | resistor (ohm) | settled (V) | sweep (ps) | second (ps) | error (ps) | error (%) | result |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
        );
        for row in &self.rows {
            let _ = writeln!(
                out,
                "| {} | {} | {} | {} | {:.1} | {:.1} | {:.1} | {:.4} | {:.2} | {:.2} | {:+.2} | {:+.2} | {} |",
                self.cell,
                self.corner,
                if row.output_rises { "0 to Z (cell_rise)" } else { "1 to Z (cell_fall)" },
                row.slew_ns,
                row.on_resistance_ohm,
                row.second_on_ohm,
                row.second_resistor_ohm,
                row.second_settled_v,
                row.delay_ns * 1e3,
                row.second_ns * 1e3,
                row.error_ns() * 1e3,
                row.error_ns() / row.second_ns.abs() * 100.0,
                if row.passed() { "pass" } else { "miss" }
            );
        }
        out
    }
}

fn check_dir(build: &Path, corner: &Corner, cell: &str) -> PathBuf {
    build.join("checks").join("disable").join(&corner.name).join(cell)
}

/// Runs `simulate` on the check's bench of a cell: the given subcircuit with its ports, and the
/// kit's conventions, in BUILD/checks/disable/CORNER/CELL/.
fn on_check_bench<T>(cell: &str, corner: &Corner, build: &Path, subckt: &Path, source: &str, simulate: impl FnOnce(&Bench, &Path) -> Result<T>) -> Result<T> {
    let text = std::fs::read_to_string(subckt).with_context(|| format!("cannot read {source} {}", subckt.display()))?;
    // the aged subcircuit holds series sources, which the switch-level reader refuses
    let header = format!(".subckt {cell} ");
    let ports: Vec<String> = text
        .lines()
        .find_map(|line| line.strip_prefix(&header))
        .with_context(|| format!("{} holds no .subckt line of {cell}", subckt.display()))?
        .split_whitespace()
        .map(String::from)
        .collect();
    let kit = crate::liberty::parse_file(&corner.kit_liberty()?)?;
    let conventions = crate::liberty::conventions(&kit)?;
    let bench = Bench { corner, conventions: &conventions, subckt, ports: &ports };
    simulate(&bench, &check_dir(build, corner, cell))
}

/// The second simulation of a cell's characterised disable runs, on the subcircuit that the run
/// included (BUILD/runs/CORNER/netlist/CELL.sp, or the aged one in BUILD/netlist/CORNER/), into
/// BUILD/checks/disable/CORNER/CELL/.
pub fn check_results(result: &super::CellResult, corner: &Corner, build: &Path, testbench: &Path) -> Result<SecondReport> {
    if result.corner != corner.name {
        bail!("the results of {} are of {}, not {}", result.cell, result.corner, corner.name);
    }
    if result.three_state.is_none() {
        bail!("{} has no three-state output, so it has no disable arc", result.cell);
    }
    if result.disable.is_empty() {
        bail!("the results of {} at {} hold no disable run", result.cell, corner.name);
    }
    let subckt = if corner.is_aged() {
        super::aged_netlist_dir(build, &corner.name).join(format!("{}.sp", result.cell))
    } else {
        build.join("runs").join(&corner.name).join("netlist").join(format!("{}.sp", result.cell))
    };
    on_check_bench(&result.cell, corner, build, &subckt, "the run's subcircuit", |bench, run_dir| {
        second_simulation(&result.disable, bench, testbench, run_dir)
    })
}

/// The second simulation of disable edges read from a library, at the given slews and the
/// convention of every run, with no results of a sweep. An aged corner simulates the aged
/// subcircuit in BUILD/netlist/CORNER/, written by `scaledlib netlist`. A fresh corner simulates the
/// kit's subcircuit, written into the check's own folder because no run folder need be at hand.
pub fn check_library(cell: &str, edges: &[DisableEdge], slews: &[f64], corner: &Corner, build: &Path, testbench: &Path) -> Result<Vec<SecondEdge>> {
    let (subckt, source) = if corner.is_aged() {
        (super::aged_netlist_dir(build, &corner.name).join(format!("{cell}.sp")), "the aged subcircuit that `scaledlib netlist` writes,")
    } else {
        (super::write_kit_subckt(cell, &check_dir(build, corner, cell).join("netlist"))?, "the kit's subcircuit")
    };
    on_check_bench(cell, corner, build, &subckt, source, |bench, run_dir| {
        simulate_second(cell, edges, slews, &Convention::default(), bench, testbench, run_dir)
    })
}

/// The smallest and the largest of the slews, which must be positive and not all one value.
/// Ageing moves the disable delay by a few percent at the smallest slew and by far more at the
/// largest, so a check judges both.
pub fn slew_ends(slews: impl IntoIterator<Item = f64>) -> Result<[f64; 2]> {
    let mut ends: Option<[f64; 2]> = None;
    for slew in slews {
        if !(slew > 0.0 && slew.is_finite()) {
            bail!("a slew of {slew} ns is no enable ramp");
        }
        ends = Some(ends.map_or([slew, slew], |[least, most]| [least.min(slew), most.max(slew)]));
    }
    match ends {
        None => bail!("no slew to compare at"),
        Some([least, most]) if least == most => bail!("a single slew of {least} ns, and the check compares the smallest and the largest"),
        Some(ends) => Ok(ends),
    }
}

/// The second simulation of a cell's disable runs at the smallest and the largest slew of the
/// runs, beside the runs' delays there. The rows follow the runs, each at both slews.
pub fn second_simulation(results: &[DisableResult], bench: &Bench, testbench: &Path, run_dir: &Path) -> Result<SecondReport> {
    let first = results.first().context("no disable results to compare")?;
    let (cell, convention) = (&first.cell, first.convention);
    if results.iter().any(|r| r.cell != *cell || r.convention != convention) {
        bail!("the results compared at once must share one cell and convention");
    }
    let slews = slew_ends(results.iter().flat_map(|r| r.slews.iter().copied())).with_context(|| format!("the disable runs of {cell}"))?;

    // every run's delays, before anything is simulated
    let delays = results
        .iter()
        .flat_map(|result| slews.iter().map(move |slew| result.delay_at(*slew).map(|delay| (delay, result.on_resistance_ohm))))
        .collect::<Result<Vec<_>>>()?;
    let edges: Vec<DisableEdge> = results.iter().map(DisableEdge::from).collect();
    let seconds = simulate_second(cell, &edges, &slews, &convention, bench, testbench, run_dir)?;
    let rows = seconds.into_iter().zip(delays).map(|(second, (delay_ns, on_ohm))| SecondRow::new(second, delay_ns, on_ohm)).collect();
    Ok(SecondReport { cell: cell.clone(), corner: bench.corner.name.clone(), slews: slews.to_vec(), rows })
}

/// Simulates the disable delay of each edge again at each slew, from a testbench written by hand
/// for the cell, in one ngspice run with a transient per slew, and gives the figures in the order
/// of the edges, each at every slew in turn. The on-resistance comes from the operating point of
/// an enabled copy whose output the testbench's source v<bench>_on holds off its rail, the settled
/// level from the start of the transient, and the delay from the written waveforms, so the
/// template, the DC sweep and the measures are not used.
pub fn simulate_second(
    cell: &str,
    edges: &[DisableEdge],
    slews: &[f64],
    convention: &Convention,
    bench: &Bench,
    testbench: &Path,
    run_dir: &Path,
) -> Result<Vec<SecondEdge>> {
    if edges.is_empty() {
        bail!("no disable edge of {cell} to simulate");
    }
    if slews.is_empty() {
        bail!("no slew of {cell} to simulate at");
    }
    if let Some(slew_ns) = slews.iter().find(|slew| !(**slew > 0.0 && slew.is_finite())) {
        bail!("{cell}: a slew of {slew_ns} ns is no enable ramp");
    }
    let text = std::fs::read_to_string(testbench).with_context(|| format!("cannot read testbench {}", testbench.display()))?;
    let testbench_data = read_testbench(&text).with_context(|| format!("in {}", testbench.display()))?;
    if testbench_data.ports != bench.ports {
        bail!("testbench {} is written for ports {}, and {cell} has {}", testbench.display(), testbench_data.ports.join(" "), bench.ports.join(" "));
    }

    // each edge's bench, with the edges typed in the testbench
    let mut benches = Vec::new();
    for edge in edges {
        let found = testbench_data
            .benches
            .iter()
            .find(|b| b.related_pin == edge.related_pin && b.output == edge.output && b.output_rises == edge.output_rises)
            .with_context(|| format!("testbench {} has no bench of {}", testbench.display(), edge.describe()))?;
        if found.input_rises != edge.input_rises {
            bail!("bench {} of {} disables on the other edge of {} than the arc of {cell} it checks", found.name, testbench.display(), found.related_pin);
        }
        benches.push(found);
    }

    // resistors from the operating point
    let vdd = bench.corner.vdd;
    let mut control = String::from(".control\nop\n");
    for b in &benches {
        let rail = if b.output_rises { 0.0 } else { vdd };
        let n = &b.name;
        let _ = write!(
            control,
            "let on_{n} = abs(({} - v({n}_on)) / i(v{n}_on))\nprint on_{n}\nlet pull_{n} = {} * on_{n}\nprint pull_{n}\nalter r{n} = $&pull_{n}\n",
            spice_number(rail),
            spice_number(convention.multiple),
        );
    }

    // one transient per slew, every bench ramped at once
    let names: Vec<String> = benches.iter().flat_map(|b| [format!("v({}_in)", b.name), format!("v({}_out)", b.name)]).collect();
    control.push_str("set wr_singlescale\nset wr_vecnames\n");
    for (index, slew_ns) in slews.iter().enumerate() {
        let mut stop_ns: f64 = 0.0;
        for b in &benches {
            let (_, fraction) = input_levels(bench.conventions, b.input_rises);
            let ramp_end = RAMP_START_NS + slew_ns / fraction;
            stop_ns = stop_ns.max(ramp_end + SETTLE_NS);
            let (start, end) = if b.input_rises { (0.0, vdd) } else { (vdd, 0.0) };
            let _ = writeln!(
                control,
                "alter @v{}[pwl] = [ 0 {start} {} {start} {} {end} ]",
                b.name,
                spice_number(RAMP_START_NS * 1e-9),
                spice_number(ramp_end * 1e-9),
            );
        }
        let _ = write!(control, "tran {STEP_PS}p {}\nwrdata {} {}\n", spice_number(stop_ns * 1e-9), waveform_file(index), names.join(" "));
    }
    control.push_str("quit\n.endc\n.end\n");

    let models = config::model_library()?;
    let subckt_name = bench.subckt.file_name().context("the subcircuit path has no file name")?.to_string_lossy();
    let deck_text = format!(
        "* scaledlib disable second simulation {cell} at {}\n.lib \"{}\" {}\n.include \"{subckt_name}\"\n.param vdd={vdd}\n.temp {}\n.option method=gear\n\n{}\n{control}",
        bench.corner.name,
        models.to_string_lossy(),
        bench.corner.process,
        bench.corner.temp,
        testbench_data.text.trim_end()
    );

    copy_subckt(run_dir, bench.subckt)?;
    let waveform_paths: Vec<PathBuf> = (0..slews.len()).map(|index| run_dir.join(waveform_file(index))).collect();
    for path in &waveform_paths {
        let _ = std::fs::remove_file(path);
    }
    let log = runner::run_deck(run_dir, "second", &deck_text)?;
    let with_log = |error: anyhow::Error| anyhow!("{error:#}\n{}", log.tail(20));
    let printed: Vec<(String, f64)> = log
        .text
        .lines()
        .filter_map(|line| runner::measure_line(line.trim()))
        .map(|(name, value)| (name.to_ascii_lowercase(), value))
        .collect();
    let printed_value = |name: &str| -> Result<f64> {
        let found: Vec<f64> = printed.iter().filter(|(n, _)| n == name).map(|(_, v)| *v).collect();
        match found.as_slice() {
            [value] if *value > 0.0 && value.is_finite() => Ok(*value),
            _ => bail!("{}: {name} printed {} times, as {:?}", log.deck.display(), found.len(), found),
        }
    };
    let mut waveforms = Vec::new();
    for path in &waveform_paths {
        let text = std::fs::read_to_string(path).with_context(|| format!("ngspice wrote no waveforms into {}", path.display())).map_err(with_log)?;
        waveforms.push(read_waveforms(&text, &names).with_context(|| format!("in {}", path.display()))?);
    }

    let mut seconds = Vec::new();
    for (k, b) in benches.iter().enumerate() {
        let second_on_ohm = printed_value(&format!("on_{}", b.name)).map_err(with_log)?;
        let second_resistor_ohm = printed_value(&format!("pull_{}", b.name)).map_err(with_log)?;
        let (input_pct, _) = input_levels(bench.conventions, b.input_rises);
        for (slew_ns, (time, columns)) in slews.iter().zip(&waveforms) {
            let (input, output) = (&columns[2 * k], &columns[2 * k + 1]);
            let settled = output[0];
            let step = vdd * convention.threshold_pct / 100.0;
            let target = if b.output_rises { settled + step } else { settled - step };
            let t_in = crossing(time, input, vdd * input_pct / 100.0, b.input_rises)
                .with_context(|| format!("bench {} at {slew_ns} ns: the enable pin never passes {input_pct}% of VDD", b.name))?;
            let t_out = crossing(time, output, target, b.output_rises)
                .with_context(|| format!("bench {} at {slew_ns} ns: the output never moves from {settled:.4} V to {target:.4} V", b.name))?;
            seconds.push(SecondEdge {
                bench: b.name.clone(),
                output_rises: b.output_rises,
                slew_ns: *slew_ns,
                second_ns: (t_out - t_in) * 1e9,
                second_on_ohm,
                second_resistor_ohm,
                second_settled_v: settled,
            });
        }
    }
    Ok(seconds)
}
