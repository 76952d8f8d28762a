use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

use super::grid;
use crate::cell::{Arc, CellModel, TimingType};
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
    pub output_rises: bool,
    pub input_rises: bool,
    pub states: Vec<Vec<(String, bool)>>,
    pub grid_1: Vec<f64>,
    pub grid_2: Vec<f64>,
    /// the output pin's own capacitance, which the load index includes as OpenSTA counts it
    pub load_offset_pf: f64,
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
    pub kit_index_1: Vec<f64>,
    pub kit_index_2: Vec<f64>,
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

    pub fn table_names(&self) -> (&'static str, &'static str) {
        if self.output_rises { ("cell_rise", "rise_transition") } else { ("cell_fall", "fall_transition") }
    }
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
            let (delay_table, _) = if output_rises { ("cell_rise", "") } else { ("cell_fall", "") };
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
            sweeps.push(Sweep {
                cell: model.subckt.name.clone(),
                arc_index,
                related_pin: arc.related_pin.clone(),
                output: arc.output.clone(),
                timing_type: arc.timing_type.clone(),
                output_rises,
                input_rises,
                states: transitions.iter().map(|t| t.side.clone()).collect(),
                grid_1,
                grid_2,
                load_offset_pf: 0.0,
            });
        }
    }
    Ok(sweeps)
}

struct Point {
    state: usize,
    slew_ns: f64,
    load_pf: f64,
    fixed: bool,
    i: usize,
    j: usize,
}

/// Time after the input ramp that an output needs to settle, generous for the slowest corner.
fn settle_ns(load_pf: f64) -> f64 {
    1.0 + 80.0 * load_pf
}

const RAMP_START_NS: f64 = 0.1;
const STEP_PS: f64 = 1.0;

pub fn run_sweep(
    sweep: &Sweep,
    arc: &Arc,
    corner: &Corner,
    conventions: &Conventions,
    subckt_file: &Path,
    ports: &[String],
    run_dir: &Path,
) -> Result<SweepResult> {
    let vdd = corner.vdd;
    let lattice_1 = grid::lattice(&sweep.grid_1);
    let lattice_2 = grid::lattice(&sweep.grid_2);
    let fixed_1 = grid::fixed_points(&sweep.grid_1);
    let fixed_2 = grid::fixed_points(&sweep.grid_2);

    let smallest = lattice_2.iter().chain(fixed_2.iter()).fold(f64::INFINITY, |a, b| a.min(*b));
    if !(sweep.load_offset_pf >= 0.0) || smallest - sweep.load_offset_pf <= 0.0 {
        bail!(
            "{} {}: the output's own capacitance {} pF is not below the smallest load index {} pF",
            sweep.cell,
            sweep.name(),
            sweep.load_offset_pf,
            smallest
        );
    }

    let mut points = Vec::new();
    for state in 0..sweep.states.len() {
        for (i, s) in lattice_1.iter().enumerate() {
            for (j, c) in lattice_2.iter().enumerate() {
                points.push(Point { state, slew_ns: *s, load_pf: *c, fixed: false, i, j });
            }
        }
        for (i, s) in fixed_1.iter().enumerate() {
            for (j, c) in fixed_2.iter().enumerate() {
                points.push(Point { state, slew_ns: *s, load_pf: *c, fixed: true, i, j });
            }
        }
    }

    let (input_threshold, slew_low, slew_high, output_threshold) = if sweep.output_rises {
        (
            if sweep.input_rises { conventions.input_threshold_pct_rise } else { conventions.input_threshold_pct_fall },
            conventions.slew_lower_threshold_pct_rise,
            conventions.slew_upper_threshold_pct_rise,
            conventions.output_threshold_pct_rise,
        )
    } else {
        (
            if sweep.input_rises { conventions.input_threshold_pct_rise } else { conventions.input_threshold_pct_fall },
            conventions.slew_lower_threshold_pct_fall,
            conventions.slew_upper_threshold_pct_fall,
            conventions.output_threshold_pct_fall,
        )
    };
    let (slew_trig, slew_targ) = if sweep.output_rises { (slew_low, slew_high) } else { (slew_high, slew_low) };
    let ramp_fraction = (slew_high - slew_low) / 100.0;

    let side_pins: Vec<String> = sweep.states[0].iter().map(|(name, _)| name.clone()).collect();
    let states: Vec<minijinja::Value> = sweep
        .states
        .iter()
        .enumerate()
        .map(|(k, side)| {
            let label = state_label(side);
            let levels: Vec<minijinja::Value> = side
                .iter()
                .map(|(name, high)| minijinja::context! { name => name, volts => if *high { vdd } else { 0.0 } })
                .collect();
            let state_points: Vec<minijinja::Value> = points
                .iter()
                .filter(|p| p.state == k)
                .map(|p| {
                    let ramp_ns = p.slew_ns / ramp_fraction;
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
            minijinja::context! { label => label, levels => levels, points => state_points }
        })
        .collect();

    let hold_output = match sweep.timing_type {
        TimingType::ThreeStateEnable => Some(if sweep.output_rises { 0.0 } else { vdd }),
        _ => None,
    };
    let models = config::model_library()?;
    let context = minijinja::context! {
        timing_type => sweep.timing_type.liberty_name(),
        cell => sweep.cell.clone(),
        related_pin => sweep.related_pin.clone(),
        output => sweep.output.clone(),
        output_edge => if sweep.output_rises { "RISE" } else { "FALL" },
        input_edge => if sweep.input_rises { "RISE" } else { "FALL" },
        corner => corner.name.clone(),
        models => models.to_string_lossy(),
        process => corner.process.clone(),
        subckt => subckt_file.file_name().unwrap().to_string_lossy(),
        temp => corner.temp,
        vdd => vdd,
        side_pins => side_pins,
        ports => ports.to_vec(),
        hold_output => hold_output,
        input_threshold => spice_number(vdd * input_threshold / 100.0),
        output_threshold => spice_number(vdd * output_threshold / 100.0),
        slew_trig => spice_number(vdd * slew_trig / 100.0),
        slew_targ => spice_number(vdd * slew_targ / 100.0),
        start_level => if sweep.input_rises { 0.0 } else { vdd },
        end_level => if sweep.input_rises { vdd } else { 0.0 },
        step => format!("{STEP_PS}p"),
        states => states,
    };
    let text = deck::render("delay.sp.j2", context)?;

    let sweep_dir = run_dir.join(sweep.name());
    std::fs::create_dir_all(&sweep_dir)?;
    let local_subckt = sweep_dir.join(subckt_file.file_name().unwrap());
    std::fs::copy(subckt_file, &local_subckt).with_context(|| format!("cannot copy {}", subckt_file.display()))?;
    let hash = deck::deck_hash(&text, &[&local_subckt])?;
    let cached = sweep_dir.join("result.json");
    if let Some(result) = reuse::<SweepResult>(&cached, &hash) {
        return Ok(result);
    }

    let log = runner::run_deck(&sweep_dir, "sweep", &text)?;
    let printed = log.points(&["delay", "transition"])?;
    if printed.len() != points.len() {
        bail!(
            "{}: {} points expected, {} printed\n{}",
            log.deck.display(),
            points.len(),
            printed.len(),
            log.tail(20)
        );
    }

    let n1 = lattice_1.len();
    let n2 = lattice_2.len();
    let mut results: Vec<StateResult> = sweep
        .states
        .iter()
        .map(|side| StateResult {
            side: side.clone(),
            delay: vec![vec![f64::NAN; n2]; n1],
            transition: vec![vec![f64::NAN; n2]; n1],
            fixed_delay: vec![vec![f64::NAN; 2]; 2],
            fixed_transition: vec![vec![f64::NAN; 2]; 2],
        })
        .collect();
    let time_unit = 1e-9;
    for (point, (marker, values)) in points.iter().zip(&printed) {
        let expected = format!("{} {} {}", state_label(&sweep.states[point.state]), spice_number(point.slew_ns), spice_number(point.load_pf));
        if !marker.eq_ignore_ascii_case(&expected) && !markers_match(marker, &expected) {
            bail!("{}: point '{}' printed where '{}' was expected", log.deck.display(), marker, expected);
        }
        let delay = values[0] / time_unit;
        let transition = values[1] / time_unit;
        if !(transition > 0.0) || !delay.is_finite() {
            bail!("{}: point {} gave delay {} ns and transition {} ns", log.deck.display(), expected, delay, transition);
        }
        let state = &mut results[point.state];
        if point.fixed {
            state.fixed_delay[point.i][point.j] = delay;
            state.fixed_transition[point.i][point.j] = transition;
        } else {
            state.delay[point.i][point.j] = delay;
            state.transition[point.i][point.j] = transition;
        }
    }

    let result = SweepResult {
        related_pin: sweep.related_pin.clone(),
        output: sweep.output.clone(),
        timing_type: sweep.timing_type.liberty_name().to_string(),
        timing_sense: arc.timing_sense.liberty_name().to_string(),
        output_rises: sweep.output_rises,
        kit_index_1: sweep.grid_1.clone(),
        kit_index_2: sweep.grid_2.clone(),
        lattice_1,
        lattice_2,
        fixed_1: fixed_1.to_vec(),
        fixed_2: fixed_2.to_vec(),
        load_offset_pf: sweep.load_offset_pf,
        states: results,
        deck: PathBuf::from(&log.deck).to_string_lossy().into_owned(),
        deck_hash: hash,
        transients: points.len(),
    };
    std::fs::write(&cached, serde_json::to_string(&result)?)?;
    Ok(result)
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
