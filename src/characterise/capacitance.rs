use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::path::Path;

use crate::cell::{CellModel, Level};
use crate::config::{self, Corner};
use crate::sim::deck::{self, spice_number};
use crate::sim::runner;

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

pub fn measure_pin(
    model: &CellModel,
    pin: &str,
    states: &[Vec<(String, bool)>],
    corner: &Corner,
    subckt_file: &Path,
    run_dir: &Path,
) -> Result<PinCapacitance> {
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
    let dir = run_dir.join(format!("capacitance_{pin}"));
    std::fs::create_dir_all(&dir)?;
    let local = dir.join(subckt_file.file_name().unwrap());
    std::fs::copy(subckt_file, &local)?;
    let hash = deck::deck_hash(&text, &[&local])?;
    let cached = dir.join("result.json");
    if let Some(result) = super::sweep::reuse::<PinCapacitance>(&cached, &hash) {
        return Ok(result);
    }
    let log = runner::run_deck(&dir, "capacitance", &text)?;
    let printed = log.points(&["charge"])?;
    if printed.len() != states.len() * 2 {
        bail!("{}: {} capacitance points expected, {} printed", log.deck.display(), states.len() * 2, printed.len());
    }

    let ((rise_f, rise_state), (fall_f, fall_state)) =
        largest_per_edge(&printed, vdd).with_context(|| format!("{}: pin {pin}", log.deck.display()))?;
    let result = PinCapacitance { pin: pin.to_string(), rise_pf: rise_f * 1e12, fall_pf: fall_f * 1e12, rise_state, fall_state, deck_hash: hash };
    std::fs::write(&cached, serde_json::to_string(&result)?)?;
    Ok(result)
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
    fn wrong_sign_missing_edge_and_garbled_marker_fail() {
        assert!(largest_per_edge(&[run("B=0", "rise", 1e-15), run("B=0", "fall", 1e-15)], 1.8).is_err());
        assert!(largest_per_edge(&[run("B=0", "rise", -1e-15)], 1.8).is_err());
        assert!(largest_per_edge(&[run("B=0", "up", -1e-15), run("B=0", "fall", 1e-15)], 1.8).is_err());
    }
}
