use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::path::Path;

use crate::cell::{CellModel, Level};
use crate::config::{self, Corner};
use crate::sim::deck::{self, spice_number};
use crate::sim::runner::{self, RunLog};

/// Ramp of the capacitance runs, 20% to 80%.
pub const RAMP_SLEW_NS: f64 = 0.053;

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise_pf: f64,
    pub fall_pf: f64,
    pub rise_state: String,
    pub fall_state: String,
    pub deck_hash: String,
}

impl PinCapacitance {
    pub fn mean_pf(&self) -> f64 {
        0.5 * (self.rise_pf + self.fall_pf)
    }
}

/// Input pins, and a three-state output with its driver off, each at every state of the other inputs.
pub fn measured_pins(model: &CellModel) -> Result<Vec<(String, Vec<Vec<(String, bool)>>)>> {
    let mut pins = Vec::new();
    for pin in &model.inputs {
        let others: Vec<&String> = model.inputs.iter().filter(|p| *p != pin).collect();
        pins.push((pin.clone(), all_states(&others)));
    }
    if model.three_state.is_some() {
        let inputs: Vec<&String> = model.inputs.iter().collect();
        let mut off = Vec::new();
        for state in all_states(&inputs) {
            if model.output_level(&state)? == Level::Z {
                off.push(state);
            }
        }
        if off.is_empty() {
            bail!("{}: no input state turns the three-state driver off", model.subckt.name);
        }
        pins.push((model.output.clone(), off));
    }
    Ok(pins)
}

fn all_states(pins: &[&String]) -> Vec<Vec<(String, bool)>> {
    (0..1usize << pins.len())
        .map(|bits| pins.iter().enumerate().map(|(k, p)| ((*p).clone(), bits >> k & 1 == 1)).collect())
        .collect()
}

/// Capacitance deck of one pin, rendered and ready to run.
pub struct PinDeck {
    pub pin: String,
    pub text: String,
    pub vdd: f64,
    pub runs: usize,
}

pub fn measure_pin(
    model: &CellModel,
    pin: &str,
    states: &[Vec<(String, bool)>],
    corner: &Corner,
    subckt_file: &Path,
    run_dir: &Path,
) -> Result<PinCapacitance> {
    let deck = pin_deck(model, pin, states, corner, subckt_file)?;
    run_pin_deck(&deck, subckt_file, run_dir)
}

pub fn pin_deck(
    model: &CellModel,
    pin: &str,
    states: &[Vec<(String, bool)>],
    corner: &Corner,
    subckt_file: &Path,
) -> Result<PinDeck> {
    let vdd = corner.vdd;
    let ramp_ns = RAMP_SLEW_NS / 0.6;
    let ramp_start = 0.1;
    let stop = ramp_start + ramp_ns + 2.0;
    let side_pins: Vec<String> = states.first().map(|s| s.iter().map(|(n, _)| n.clone()).collect()).unwrap_or_default();
    let state_values: Vec<minijinja::Value> = states
        .iter()
        .map(|side| {
            let levels: Vec<minijinja::Value> =
                side.iter().map(|(name, high)| minijinja::context! { name => name, volts => if *high { vdd } else { 0.0 } }).collect();
            let edges = vec![
                minijinja::context! { name => "rise", start => 0.0, end => vdd },
                minijinja::context! { name => "fall", start => vdd, end => 0.0 },
            ];
            minijinja::context! { label => super::sweep::state_label(side), levels => levels, edges => edges }
        })
        .collect();
    let models = config::model_library()?;
    let context = minijinja::context! {
        cell => model.subckt.name.clone(),
        pin => pin,
        corner => corner.name.clone(),
        models => models.to_string_lossy(),
        process => corner.process.clone(),
        subckt => subckt_file.file_name().unwrap().to_string_lossy(),
        temp => corner.temp,
        vdd => vdd,
        side_pins => side_pins,
        ports => model.subckt.ports.clone(),
        from => spice_number(ramp_start * 1e-9),
        to => spice_number(stop * 1e-9),
        ramp_start => spice_number(ramp_start * 1e-9),
        ramp_end => spice_number((ramp_start + ramp_ns) * 1e-9),
        step => "1p",
        stop => spice_number(stop * 1e-9),
        states => state_values,
    };
    let text = deck::render("capacitance.sp.j2", context)?;
    Ok(PinDeck { pin: pin.to_string(), text, vdd, runs: states.len() * 2 })
}

/// Runs the deck in its own folder, or reuses the stored result of an unchanged deck.
fn run_pin_deck(deck: &PinDeck, subckt_file: &Path, run_dir: &Path) -> Result<PinCapacitance> {
    let dir = run_dir.join(format!("capacitance_{}", deck.pin));
    std::fs::create_dir_all(&dir)?;
    let local = dir.join(subckt_file.file_name().unwrap());
    std::fs::copy(subckt_file, &local)?;
    let hash = deck::deck_hash(&deck.text, &[&local])?;
    let cached = dir.join("result.json");
    if let Some(result) = super::sweep::reuse::<PinCapacitance>(&cached, &hash) {
        return Ok(result);
    }
    let log = runner::run_deck(&dir, "capacitance", &deck.text)?;
    let result = read_pin_log(deck, &log, hash)?;
    crate::output::write_atomic(&cached, serde_json::to_string(&result)?)?;
    Ok(result)
}

fn read_pin_log(deck: &PinDeck, log: &RunLog, hash: String) -> Result<PinCapacitance> {
    let pin = &deck.pin;
    let printed = log.points(&["charge"])?;
    if printed.len() != deck.runs {
        bail!("{}: {} capacitance points expected, {} printed", log.deck.display(), deck.runs, printed.len());
    }

    let ((rise_f, rise_state), (fall_f, fall_state)) =
        largest_per_edge(&printed, deck.vdd).with_context(|| format!("{}: pin {pin}", log.deck.display()))?;
    Ok(PinCapacitance { pin: pin.clone(), rise_pf: rise_f * 1e12, fall_pf: fall_f * 1e12, rise_state, fall_state, deck_hash: hash })
}

impl super::sweep::HasHash for PinCapacitance {
    fn hash(&self) -> &str {
        &self.deck_hash
    }
}

/// Capacitance of each edge from the charges of every state, the largest over states.
fn largest_per_edge(printed: &[(String, Vec<f64>)], vdd: f64) -> Result<((f64, String), (f64, String))> {
    let mut rise: Option<(f64, String)> = None;
    let mut fall: Option<(f64, String)> = None;
    for (marker, values) in printed {
        let (label, edge) = marker.rsplit_once(' ').unwrap_or((marker.as_str(), ""));
        let charge = values[0];
        let farads = match edge {
            // the source delivers charge on a rising edge, so its current is negative
            "rise" => -charge / vdd,
            "fall" => charge / vdd,
            _ => bail!("unexpected marker '{marker}'"),
        };
        if !(farads > 0.0) {
            bail!("{edge} at {label} gave a charge of {charge} C, which is not a load");
        }
        let slot = if edge == "rise" { &mut rise } else { &mut fall };
        if slot.as_ref().is_none_or(|(v, _)| farads > *v) {
            *slot = Some((farads, label.to_string()));
        }
    }
    match (rise, fall) {
        (Some(rise), Some(fall)) => Ok((rise, fall)),
        _ => bail!("a rising and a falling run are both needed"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run(label: &str, edge: &str, charge: f64) -> (String, Vec<f64>) {
        (format!("{label} {edge}"), vec![charge])
    }

    #[test]
    fn largest_state_in_either_order() {
        let small = [run("B=0", "rise", -1.8e-15), run("B=0", "fall", 3.6e-15)];
        let large = [run("B=1", "rise", -3.6e-15), run("B=1", "fall", 1.8e-15)];
        for printed in [[small.clone(), large.clone()].concat(), [large.clone(), small.clone()].concat()] {
            let ((rise, rise_state), (fall, fall_state)) = largest_per_edge(&printed, 1.8).unwrap();
            assert!((rise - 2e-15).abs() < 1e-24 && rise_state == "B=1");
            assert!((fall - 2e-15).abs() < 1e-24 && fall_state == "B=0");
        }
    }

    #[test]
    fn zero_charge_fails_on_either_edge() {
        assert!(largest_per_edge(&[run("B=0", "rise", 0.0), run("B=0", "fall", 1e-15)], 1.8).is_err());
        assert!(largest_per_edge(&[run("B=0", "rise", -1e-15), run("B=0", "fall", 0.0)], 1.8).is_err());
        assert!(largest_per_edge(&[run("B=0", "rise", -1e-21), run("B=0", "fall", 1e-21)], 1.8).is_ok());
    }

    #[test]
    fn deck_ramp_is_53_ps_between_20_and_80_percent() {
        let subckt = crate::cell::read_kit_subckt("sky130_fd_sc_hd__einvn_1").unwrap();
        let model = CellModel::from_subckt(subckt).unwrap();
        let corner = Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0, ageing: None };
        let (pin, states) = measured_pins(&model).unwrap().into_iter().find(|(pin, _)| pin == "A").unwrap();
        let deck = pin_deck(&model, &pin, &states, &corner, Path::new("sky130_fd_sc_hd__einvn_1.sp")).unwrap();

        // time and level pairs of each run: 0, ramp start, ramp end
        let ramps: Vec<Vec<f64>> = deck
            .text
            .lines()
            .filter_map(|line| line.strip_prefix("alter @VA[pwl] = ["))
            .map(|rest| rest.trim_end_matches(']').split_whitespace().map(|token| token.parse().unwrap()).collect())
            .collect();
        assert_eq!(ramps.len(), 4);
        assert_eq!(deck.runs, 4);
        for (index, pwl) in ramps.iter().enumerate() {
            assert_eq!(pwl.len(), 6, "{pwl:?}");
            let (start, end) = if index % 2 == 0 { (0.0, 1.8) } else { (1.8, 0.0) };
            assert_eq!([pwl[1], pwl[3], pwl[5]], [start, start, end], "{pwl:?}");
            let slew = (pwl[4] - pwl[2]) * 0.6;
            assert!((slew - 53e-12).abs() < 1e-15, "20 to 80% ramp of {slew} s");
        }
    }

    #[test]
    fn wrong_sign_missing_edge_and_garbled_marker_fail() {
        assert!(largest_per_edge(&[run("B=0", "rise", 1e-15), run("B=0", "fall", 1e-15)], 1.8).is_err());
        assert!(largest_per_edge(&[run("B=0", "rise", -1e-15)], 1.8).is_err());
        assert!(largest_per_edge(&[run("B=0", "up", -1e-15), run("B=0", "fall", 1e-15)], 1.8).is_err());
    }
}
