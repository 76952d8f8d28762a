mod condition;
mod netlist;
mod sop;
mod switch;

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

pub use condition::{Condition, parse_condition, parse_sdf_cond, sdf_cond_text, when_text};
pub use netlist::{
    Device, MosKind, NFET_MODEL, PFET_HVT_MODEL, PFET_MODEL, Subckt, kit_spice_path,
    parse_spice_number, read_kit_subckt, read_subckt, read_subckt_file,
};
pub use switch::{GROUND, Level, NMOS_BODY, PMOS_BODY, POWER, SUPPLIES};

use sop::{COVER_LIMIT, input_bit};
use switch::Network;

/// Largest number of logic inputs a cell may have, so that every vector can be resolved.
pub const MAX_INPUTS: usize = 10;

/// Input values by name, in input order.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Vector(pub Vec<(String, bool)>);

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum TimingType {
    Combinational,
    ThreeStateEnable,
    ThreeStateDisable,
}

impl TimingType {
    pub fn liberty_name(&self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::ThreeStateEnable => "three_state_enable",
            TimingType::ThreeStateDisable => "three_state_disable",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty_name(&self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }

    fn opposite(self) -> Sense {
        match self {
            Sense::PositiveUnate => Sense::NegativeUnate,
            Sense::NegativeUnate => Sense::PositiveUnate,
            Sense::NonUnate => Sense::NonUnate,
        }
    }
}

/// One simulated case of an arc. For a disable arc `output_rises` is true for 0 to Z,
/// which OpenSTA times as cell_rise.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Transition {
    pub input_rises: bool,
    pub output_rises: bool,
    pub side: Vec<(String, bool)>,
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Arc {
    pub related_pin: String,
    pub output: String,
    pub timing_type: TimingType,
    pub timing_sense: Sense,
    pub transitions: Vec<Transition>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellModel {
    pub subckt: Subckt,
    pub inputs: Vec<String>,
    pub output: String,
    pub function: String,
    pub three_state: Option<String>,
    pub arcs: Vec<Arc>,
}

impl CellModel {
    pub fn from_subckt(subckt: Subckt) -> Result<CellModel> {
        let (inputs, output) = classify_ports(&subckt)?;
        let network = Network::new(&subckt, &inputs)?;
        let output_net = position_of(network.net_names(), &output);
        let count = inputs.len();

        // output level of every vector, first input most significant
        let mut outputs = Vec::with_capacity(1 << count);
        for index in 0..1u32 << count {
            let values = vector_values(count, index);
            let levels = network
                .resolve(&values)
                .with_context(|| subckt.name.clone())?;
            outputs.push(levels[output_net]);
        }
        let minterms = |wanted: Level| -> Vec<u32> {
            (0..1u32 << count)
                .filter(|&index| outputs[index as usize] == wanted)
                .collect()
        };
        let ones = minterms(Level::One);
        let zeros = minterms(Level::Zero);
        let floating = minterms(Level::Z);
        if ones.is_empty() && zeros.is_empty() {
            bail!("{}: output {output} is never driven", subckt.name);
        }

        let function_terms = sop::minimise(count, &ones, &floating, COVER_LIMIT)
            .with_context(|| format!("{}: function of {output}", subckt.name))?;
        let function = sop::format(&function_terms.0, &inputs);
        let three_state = if floating.is_empty() {
            None
        } else {
            let cover = sop::minimise(count, &floating, &[], COVER_LIMIT)
                .with_context(|| format!("{}: three_state of {output}", subckt.name))?;
            Some(sop::format(&cover.0, &inputs))
        };

        let arcs = derive_arcs(&inputs, &output, &outputs);
        Ok(CellModel {
            subckt,
            inputs,
            output,
            function,
            three_state,
            arcs,
        })
    }

    /// Every input vector, first input most significant, all zeros first.
    pub fn vectors(&self) -> Vec<Vector> {
        let count = self.inputs.len();
        (0..1u32 << count)
            .map(|index| {
                Vector(
                    self.inputs
                        .iter()
                        .cloned()
                        .zip(vector_values(count, index))
                        .collect(),
                )
            })
            .collect()
    }

    /// Level of every net of the subcircuit, the supplies and inputs included. The body
    /// supplies are reported at their rails (VPB at 1, VNB at 0).
    pub fn evaluate(&self, vector: &[(String, bool)]) -> Result<BTreeMap<String, Level>> {
        let values = self.ordered_values(vector)?;
        let network = Network::new(&self.subckt, &self.inputs)?;
        let levels = network
            .resolve(&values)
            .with_context(|| self.subckt.name.clone())?;
        Ok(switch::level_map(network.net_names(), &levels))
    }

    pub fn output_level(&self, vector: &[(String, bool)]) -> Result<Level> {
        let levels = self.evaluate(vector)?;
        Ok(levels[&self.output])
    }

    fn ordered_values(&self, vector: &[(String, bool)]) -> Result<Vec<bool>> {
        let mut values = Vec::with_capacity(self.inputs.len());
        for input in &self.inputs {
            let mut matches = vector.iter().filter(|(name, _)| name == input);
            let Some((_, value)) = matches.next() else {
                bail!(
                    "{}: vector gives no value for input {input}",
                    self.subckt.name
                );
            };
            if matches.next().is_some() {
                bail!("{}: vector gives input {input} twice", self.subckt.name);
            }
            values.push(*value);
        }
        if let Some((name, _)) = vector.iter().find(|(name, _)| !self.inputs.contains(name)) {
            bail!(
                "{}: vector names {name}, which is not an input",
                self.subckt.name
            );
        }
        Ok(values)
    }
}

fn position_of(names: &[String], wanted: &str) -> usize {
    names
        .iter()
        .position(|name| name == wanted)
        .expect("port is a net")
}

fn vector_values(count: usize, index: u32) -> Vec<bool> {
    (0..count)
        .map(|position| index & input_bit(count, position) != 0)
        .collect()
}

/// Inputs in port order and the one output: the non-supply port that is a drain or source
/// and never a gate.
fn classify_ports(subckt: &Subckt) -> Result<(Vec<String>, String)> {
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for port in &subckt.ports {
        if SUPPLIES.contains(&port.as_str()) {
            continue;
        }
        let gate = subckt.devices.iter().any(|device| &device.gate == port);
        let channel = subckt
            .devices
            .iter()
            .any(|device| &device.drain == port || &device.source == port);
        match (gate, channel) {
            (true, false) => inputs.push(port.clone()),
            (false, true) => outputs.push(port.clone()),
            (true, true) => bail!(
                "{}: port {port} is both a gate and a drain or source, which the model does not handle",
                subckt.name
            ),
            (false, false) => bail!("{}: port {port} connects to no device", subckt.name),
        }
    }
    if outputs.len() != 1 {
        bail!(
            "{}: exactly one output is expected, found {} ({})",
            subckt.name,
            outputs.len(),
            outputs.join(", ")
        );
    }
    if inputs.len() > MAX_INPUTS {
        bail!(
            "{}: {} inputs, more than the {MAX_INPUTS} the model resolves",
            subckt.name,
            inputs.len()
        );
    }
    Ok((inputs, outputs.remove(0)))
}

fn derive_arcs(inputs: &[String], output: &str, outputs: &[Level]) -> Vec<Arc> {
    let count = inputs.len();
    let mut arcs = Vec::new();

    for (position, pin) in inputs.iter().enumerate() {
        let bit = input_bit(count, position);
        let mut positive = Vec::new();
        let mut negative = Vec::new();
        let mut enable = Vec::new();
        let mut disable = Vec::new();
        let mut enabled_by_rise = false;
        let mut enabled_by_fall = false;

        // side states in vector order
        for low in (0..1u32 << count).filter(|index| index & bit == 0) {
            let high = low | bit;
            let side: Vec<(String, bool)> = inputs
                .iter()
                .zip(vector_values(count, low))
                .enumerate()
                .filter(|&(other, _)| other != position)
                .map(|(_, (name, value))| (name.clone(), value))
                .collect();
            let case = |input_rises: bool, output_rises: bool| Transition {
                input_rises,
                output_rises,
                side: side.clone(),
            };

            match (outputs[low as usize], outputs[high as usize]) {
                (Level::Zero, Level::One) => {
                    positive.push(case(true, true));
                    positive.push(case(false, false));
                }
                (Level::One, Level::Zero) => {
                    negative.push(case(true, false));
                    negative.push(case(false, true));
                }
                (Level::Z, driven) if driven != Level::Z => {
                    enabled_by_rise = true;
                    enable.push(case(true, driven == Level::One));
                    disable.push(case(false, driven == Level::Zero));
                }
                (driven, Level::Z) if driven != Level::Z => {
                    enabled_by_fall = true;
                    enable.push(case(false, driven == Level::One));
                    disable.push(case(true, driven == Level::Zero));
                }
                _ => {}
            }
        }

        let mut push = |timing_type, timing_sense, transitions: Vec<Transition>| {
            if !transitions.is_empty() {
                arcs.push(Arc {
                    related_pin: pin.clone(),
                    output: output.to_string(),
                    timing_type,
                    timing_sense,
                    transitions,
                });
            }
        };
        push(TimingType::Combinational, Sense::PositiveUnate, positive);
        push(TimingType::Combinational, Sense::NegativeUnate, negative);

        // sense of the pin in the enable condition (the negated three_state)
        let enable_sense = match (enabled_by_rise, enabled_by_fall) {
            (true, false) => Sense::PositiveUnate,
            (false, true) => Sense::NegativeUnate,
            _ => Sense::NonUnate,
        };
        push(TimingType::ThreeStateEnable, enable_sense, enable);
        push(
            TimingType::ThreeStateDisable,
            enable_sense.opposite(),
            disable,
        );
    }
    arcs
}
