use std::collections::{BTreeMap, HashMap};

use anyhow::{Result, anyhow, bail};
use serde::{Deserialize, Serialize};

use super::netlist::{MosKind, Subckt};

pub const POWER: &str = "VPWR";
pub const GROUND: &str = "VGND";
pub const PMOS_BODY: &str = "VPB";
pub const NMOS_BODY: &str = "VNB";
pub const SUPPLIES: [&str; 4] = [GROUND, NMOS_BODY, PMOS_BODY, POWER];

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Level {
    Zero,
    One,
    Z,
}

impl Level {
    fn from_bool(value: bool) -> Level {
        if value { Level::One } else { Level::Zero }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Conduction {
    On,
    Off,
    Unknown,
}

struct Switch {
    kind: MosKind,
    drain: usize,
    gate: usize,
    source: usize,
}

/// Transistor graph of one subcircuit, ready to resolve input vectors.
pub(crate) struct Network {
    names: Vec<String>,
    switches: Vec<Switch>,
    device_names: Vec<String>,
    inputs: Vec<usize>,
    input_names: Vec<String>,
    power: usize,
    ground: usize,
    bodies: Vec<(usize, Level)>,
}

impl Network {
    pub(crate) fn new(subckt: &Subckt, inputs: &[String]) -> Result<Network> {
        let mut names: Vec<String> = Vec::new();
        let mut index: HashMap<String, usize> = HashMap::new();
        let mut intern = |name: &str| -> usize {
            if let Some(&id) = index.get(name) {
                return id;
            }
            names.push(name.to_string());
            index.insert(name.to_string(), names.len() - 1);
            names.len() - 1
        };

        for port in &subckt.ports {
            intern(port);
        }
        let switches: Vec<Switch> = subckt
            .devices
            .iter()
            .map(|device| Switch {
                kind: device.kind,
                drain: intern(&device.drain),
                gate: intern(&device.gate),
                source: intern(&device.source),
            })
            .collect();
        for device in &subckt.devices {
            intern(&device.body);
        }

        let port_net = |name: &str| -> Option<usize> {
            subckt
                .ports
                .iter()
                .any(|port| port == name)
                .then(|| index[name])
        };
        let power = port_net(POWER)
            .ok_or_else(|| anyhow!("{}: supply port {POWER} is missing", subckt.name))?;
        let ground = port_net(GROUND)
            .ok_or_else(|| anyhow!("{}: supply port {GROUND} is missing", subckt.name))?;
        let mut bodies = Vec::new();
        for (name, level) in [(PMOS_BODY, Level::One), (NMOS_BODY, Level::Zero)] {
            if let Some(net) = port_net(name) {
                bodies.push((net, level));
            }
        }

        // body supplies only bias wells, so a channel or gate on them is refused
        for device in &subckt.devices {
            for net in [&device.drain, &device.gate, &device.source] {
                if net == PMOS_BODY || net == NMOS_BODY {
                    bail!(
                        "{}: device {} connects body supply {net} to its drain, gate or source",
                        subckt.name,
                        device.name
                    );
                }
            }
        }

        let mut input_ids = Vec::new();
        for input in inputs {
            let Some(net) = port_net(input) else {
                bail!("{}: input {input} is not a port", subckt.name);
            };
            input_ids.push(net);
        }

        Ok(Network {
            names,
            switches,
            device_names: subckt
                .devices
                .iter()
                .map(|device| device.name.clone())
                .collect(),
            inputs: input_ids,
            input_names: inputs.to_vec(),
            power,
            ground,
            bodies,
        })
    }

    pub(crate) fn net_names(&self) -> &[String] {
        &self.names
    }

    /// Levels of every net, indexed as `net_names`.
    pub(crate) fn resolve(&self, values: &[bool]) -> Result<Vec<Level>> {
        let describe = || describe_vector(&self.input_names, values);
        let mut levels: Vec<Option<Level>> = vec![None; self.names.len()];
        levels[self.power] = Some(Level::One);
        levels[self.ground] = Some(Level::Zero);
        for &(net, level) in &self.bodies {
            levels[net] = Some(level);
        }
        for (&net, &value) in self.inputs.iter().zip(values) {
            levels[net] = Some(Level::from_bool(value));
        }
        let fixed: Vec<bool> = levels.iter().map(Option::is_some).collect();

        // every pass either settles one more net or ends the loop
        for _ in 0..=self.names.len() {
            let mut conduction = Vec::with_capacity(self.switches.len());
            for (switch, name) in self.switches.iter().zip(&self.device_names) {
                conduction.push(match (levels[switch.gate], switch.kind) {
                    (None, _) => Conduction::Unknown,
                    (Some(Level::Z), _) => bail!(
                        "gate {} of device {name} floats for {}",
                        self.names[switch.gate],
                        describe()
                    ),
                    (Some(Level::One), MosKind::Nmos) | (Some(Level::Zero), MosKind::Pmos) => {
                        Conduction::On
                    }
                    _ => Conduction::Off,
                });
            }

            let definite = self.components(&conduction, false);
            let possible = self.components(&conduction, true);
            let definite_rails = self.rails_of(&definite);
            let possible_rails = self.rails_of(&possible);

            let mut changed = false;
            for net in 0..self.names.len() {
                let (to_power, to_ground) = definite_rails[definite[net]];
                if to_power && to_ground {
                    let mut joined: Vec<&str> = (0..self.names.len())
                        .filter(|&other| definite[other] == definite[net])
                        .map(|other| self.names[other].as_str())
                        .collect();
                    joined.sort_unstable();
                    bail!(
                        "nets {} are joined to both {POWER} and {GROUND} for {}",
                        joined.join(", "),
                        describe()
                    );
                }
                if fixed[net] {
                    continue;
                }
                let level = if to_power {
                    Some(Level::One)
                } else if to_ground {
                    Some(Level::Zero)
                } else if possible_rails[possible[net]] == (false, false) {
                    Some(Level::Z)
                } else {
                    None
                };
                match (levels[net], level) {
                    (None, Some(_)) => {
                        levels[net] = level;
                        changed = true;
                    }
                    (Some(old), Some(new)) if old != new => bail!(
                        "net {} changes from {old:?} to {new:?} while resolving {}",
                        self.names[net],
                        describe()
                    ),
                    _ => {}
                }
            }

            if !changed {
                let unresolved: Vec<&str> = (0..self.names.len())
                    .filter(|&net| levels[net].is_none())
                    .map(|net| self.names[net].as_str())
                    .collect();
                if !unresolved.is_empty() {
                    bail!(
                        "nets {} do not resolve for {} (a loop that no rail decides)",
                        unresolved.join(", "),
                        describe()
                    );
                }
                return Ok(levels.into_iter().flatten().collect());
            }
        }
        bail!(
            "nets still change after {} passes for {}",
            self.names.len() + 1,
            describe()
        )
    }

    fn components(&self, conduction: &[Conduction], with_unknown: bool) -> Vec<usize> {
        let mut parent: Vec<usize> = (0..self.names.len()).collect();
        fn root(parent: &mut [usize], mut net: usize) -> usize {
            while parent[net] != net {
                parent[net] = parent[parent[net]];
                net = parent[net];
            }
            net
        }
        for (switch, state) in self.switches.iter().zip(conduction) {
            let joins = match state {
                Conduction::On => true,
                Conduction::Unknown => with_unknown,
                Conduction::Off => false,
            };
            if joins {
                let a = root(&mut parent, switch.drain);
                let b = root(&mut parent, switch.source);
                parent[a.max(b)] = a.min(b);
            }
        }
        (0..self.names.len())
            .map(|net| root(&mut parent, net))
            .collect()
    }

    fn rails_of(&self, component: &[usize]) -> Vec<(bool, bool)> {
        let mut rails = vec![(false, false); self.names.len()];
        rails[component[self.power]].0 = true;
        rails[component[self.ground]].1 = true;
        rails
    }
}

pub(crate) fn describe_vector(names: &[String], values: &[bool]) -> String {
    if names.is_empty() {
        return "the empty vector".to_string();
    }
    names
        .iter()
        .zip(values)
        .map(|(name, value)| format!("{name}={}", u8::from(*value)))
        .collect::<Vec<_>>()
        .join(" ")
}

pub(crate) fn level_map(names: &[String], levels: &[Level]) -> BTreeMap<String, Level> {
    names.iter().cloned().zip(levels.iter().copied()).collect()
}
