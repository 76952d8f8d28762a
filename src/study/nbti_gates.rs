use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

use crate::ageing::{AgeingInput, AgeingRecord, write_aged_netlist};
use crate::cell::{CellModel, TimingType, read_subckt};
use crate::characterise::capacitance::{measure_pin, measured_pins};
use crate::characterise::sweep::state_label;
use crate::characterise::write_kit_subckt;
use crate::config::{self, Corner};
use crate::liberty::Conventions;
use crate::sim::deck::{self, spice_number};
use crate::sim::runner::{self, RunLog};

pub const KIT_PREFIX: &str = "sky130_fd_sc_hd__";

/// Pin whose capacitance sets the load and whose transition sets the input ramp.
pub const REFERENCE_PIN: &str = "A";

pub const LOAD_MULTIPLE: f64 = 4.0;

/// Most runs of the input ramp iteration, and the largest change between its last two ramps.
pub const SLEW_ITERATIONS: usize = 8;
pub const SLEW_AGREEMENT: f64 = 0.005;

/// First input ramp of the iteration, the ramp of the capacitance runs.
pub const START_SLEW_NS: f64 = crate::characterise::capacitance::RAMP_SLEW_NS;

const RAMP_START_NS: f64 = 0.1;
const STEP: &str = "1p";

// configuration

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StudyConfig {
    pub gates: Vec<String>,
    #[serde(rename = "variant")]
    pub variants: Vec<Variant>,
}

/// An aged corner of the study under a name of its own, because a corner name does not spell
/// the stress condition.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Variant {
    pub name: String,
    pub corner: Corner,
}

impl StudyConfig {
    pub fn load(path: &Path) -> Result<StudyConfig> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read study configuration {}", path.display()))?;
        StudyConfig::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<StudyConfig> {
        let study: StudyConfig = toml::from_str(text).context("garbled study configuration")?;
        if study.gates.is_empty() {
            bail!("no gates are given");
        }
        for (index, gate) in study.gates.iter().enumerate() {
            if !gate.starts_with(KIT_PREFIX) {
                bail!("gate {gate} is not a cell of sky130_fd_sc_hd, whose names start with {KIT_PREFIX}");
            }
            if study.gates[..index].contains(gate) {
                bail!("gate {gate} is given twice");
            }
        }
        if study.variants.is_empty() {
            bail!("no aged corner is given");
        }
        for (index, variant) in study.variants.iter().enumerate() {
            let plain = !variant.name.is_empty() && variant.name.bytes().all(|b| b.is_ascii_alphanumeric() || b == b'_');
            if !plain {
                bail!("variant name `{}` is not a folder name of letters, digits and underscores", variant.name);
            }
            if study.variants[..index].iter().any(|other| other.name == variant.name) {
                bail!("variant {} is given twice", variant.name);
            }
            variant.corner.check().with_context(|| format!("variant {}", variant.name))?;
            if !variant.corner.is_aged() {
                bail!("variant {}: corner {} is not aged", variant.name, variant.corner.name);
            }
        }
        Ok(study)
    }

    /// The fresh base corners of the variants, in order of first use.
    pub fn base_corners(&self) -> Vec<Corner> {
        let mut bases: Vec<Corner> = Vec::new();
        for variant in &self.variants {
            let base = base_corner(&variant.corner);
            if !bases.iter().any(|known| known.name == base.name) {
                bases.push(base);
            }
        }
        bases
    }
}

pub fn base_corner(aged: &Corner) -> Corner {
    Corner { name: aged.kit_corner().to_string(), ageing: None, ..aged.clone() }
}

/// The switch-level model of a gate from the kit's netlist text.
pub fn gate_model(gate: &str, kit_text: &str, kit_path: &Path) -> Result<CellModel> {
    if !gate.starts_with(KIT_PREFIX) {
        bail!("gate {gate} is not a cell of sky130_fd_sc_hd, whose names start with {KIT_PREFIX}");
    }
    let subckt = read_subckt(kit_text, gate).with_context(|| format!("gate {gate} is not read from {}", config::shown_path(kit_path)))?;
    let model = CellModel::from_subckt(subckt)?;
    if model.three_state.is_some() {
        bail!("gate {gate} has a three-state output, which the study does not time");
    }
    if !model.inputs.iter().any(|pin| pin == REFERENCE_PIN) {
        bail!("gate {gate} has no input {REFERENCE_PIN}, whose capacitance sets the load");
    }
    Ok(model)
}

// stimuli

/// One input edge and the other inputs at their non-controlling levels.
#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub pin: String,
    pub output_rises: bool,
    pub input_rises: bool,
    pub side: Vec<(String, bool)>,
}

/// The rising and the falling output edge of every input, in input order.
pub fn stimuli(model: &CellModel) -> Result<Vec<(Stimulus, Stimulus)>> {
    let gate = &model.subckt.name;
    model
        .inputs
        .iter()
        .map(|pin| {
            let arc = model
                .arcs
                .iter()
                .find(|arc| &arc.related_pin == pin && arc.timing_type == TimingType::Combinational)
                .ok_or_else(|| anyhow!("{gate}: input {pin} has no arc to {}", model.output))?;
            let edge = |output_rises: bool| -> Result<Stimulus> {
                let matching: Vec<_> = arc.transitions.iter().filter(|t| t.output_rises == output_rises).collect();
                let [transition] = matching.as_slice() else {
                    bail!(
                        "{gate}: input {pin} has {} side states for the {} output, where one is expected",
                        matching.len(),
                        if output_rises { "rising" } else { "falling" }
                    );
                };
                Ok(Stimulus { pin: pin.clone(), output_rises, input_rises: transition.input_rises, side: transition.side.clone() })
            };
            Ok((edge(true)?, edge(false)?))
        })
        .collect()
}

// figures

/// Delay and output transition of one input edge, in ns.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Edge {
    pub delay_ns: f64,
    pub transition_ns: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct InputDelay {
    pub pin: String,
    /// cell_rise and the rising output's transition
    pub rise: Edge,
    /// cell_fall and the falling output's transition
    pub fall: Edge,
}

impl InputDelay {
    pub fn mean_ns(&self) -> f64 {
        0.5 * (self.rise.delay_ns + self.fall.delay_ns)
    }
}

/// The input with the largest mean of cell_rise and cell_fall. Equal means keep the first input.
pub fn slowest_input(inputs: &[InputDelay]) -> Result<&InputDelay> {
    let mut slowest: Option<&InputDelay> = None;
    for input in inputs {
        for (what, value) in [("cell_rise", input.rise.delay_ns), ("cell_fall", input.fall.delay_ns)] {
            if !(value.is_finite() && value > 0.0) {
                bail!("input {}: {what} of {value} ns is not a delay", input.pin);
            }
        }
        if slowest.is_none_or(|known| input.mean_ns() > known.mean_ns()) {
            slowest = Some(input);
        }
    }
    slowest.ok_or_else(|| anyhow!("no input has a delay"))
}

/// Increase from fresh to aged, in percent.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Increase {
    pub rise_pct: f64,
    pub fall_pct: f64,
    pub mean_pct: f64,
}

pub fn increase(fresh: &InputDelay, aged: &InputDelay) -> Result<Increase> {
    if fresh.pin != aged.pin {
        bail!("fresh input {} is compared with aged input {}", fresh.pin, aged.pin);
    }
    let percent = |before: f64, after: f64| -> Result<f64> {
        if !(before > 0.0 && after > 0.0 && before.is_finite() && after.is_finite()) {
            bail!("input {}: a delay of {before} ns against {after} ns has no increase", fresh.pin);
        }
        Ok((after / before - 1.0) * 100.0)
    };
    Ok(Increase {
        rise_pct: percent(fresh.rise.delay_ns, aged.rise.delay_ns)?,
        fall_pct: percent(fresh.fall.delay_ns, aged.fall.delay_ns)?,
        mean_pct: percent(fresh.mean_ns(), aged.mean_ns())?,
    })
}

/// Repeats "simulate with ramp s, set s to the output transition" from `start`, at most
/// SLEW_ITERATIONS times, until two ramps in a row agree within SLEW_AGREEMENT. Returns every
/// ramp tried, the converged one last.
pub fn converge_slew(start_ns: f64, mut transition: impl FnMut(f64) -> Result<f64>) -> Result<Vec<f64>> {
    let mut ramps = vec![start_ns];
    for _ in 0..SLEW_ITERATIONS {
        let current = *ramps.last().expect("the start ramp is first");
        let next = transition(current).with_context(|| format!("input ramp {current} ns"))?;
        if !(next.is_finite() && next > 0.0) {
            bail!("an input ramp of {current} ns gave an output transition of {next} ns");
        }
        ramps.push(next);
        if (next - current).abs() <= SLEW_AGREEMENT * current {
            return Ok(ramps);
        }
    }
    let shown: Vec<String> = ramps.iter().map(|ramp| format!("{ramp:.5}")).collect();
    bail!(
        "the input ramp did not settle within {}% in {SLEW_ITERATIONS} runs: {} ns",
        SLEW_AGREEMENT * 100.0,
        shown.join(", ")
    )
}

// decks

/// What one gate is simulated with: its corner, the kit's conventions and its subcircuit file.
pub struct Bench<'a> {
    pub model: &'a CellModel,
    pub corner: &'a Corner,
    pub conventions: &'a Conventions,
    pub subckt: &'a Path,
}

/// The delay template filled for one input edge at one ramp and load.
pub fn edge_deck(bench: &Bench, stimulus: &Stimulus, slew_ns: f64, load_pf: f64) -> Result<String> {
    let c = bench.conventions;
    let vdd = bench.corner.vdd;
    let (input_threshold, swing) = if stimulus.input_rises {
        (c.input_threshold_pct_rise, c.slew_upper_threshold_pct_rise - c.slew_lower_threshold_pct_rise)
    } else {
        (c.input_threshold_pct_fall, c.slew_upper_threshold_pct_fall - c.slew_lower_threshold_pct_fall)
    };
    let (output_threshold, trig, targ) = if stimulus.output_rises {
        (c.output_threshold_pct_rise, c.slew_lower_threshold_pct_rise, c.slew_upper_threshold_pct_rise)
    } else {
        (c.output_threshold_pct_fall, c.slew_upper_threshold_pct_fall, c.slew_lower_threshold_pct_fall)
    };
    let ramp_ns = slew_ns / (swing / 100.0);
    let volts = |pct: f64| spice_number(vdd * pct / 100.0);

    let levels: Vec<minijinja::Value> = stimulus
        .side
        .iter()
        .map(|(name, high)| minijinja::context! { name => name, volts => if *high { vdd } else { 0.0 } })
        .collect();
    let point = minijinja::context! {
        ramp_start => spice_number(RAMP_START_NS * 1e-9),
        ramp_end => spice_number((RAMP_START_NS + ramp_ns) * 1e-9),
        load => spice_number(load_pf * 1e-12),
        stop => spice_number((RAMP_START_NS + ramp_ns + 1.0 + 80.0 * load_pf) * 1e-9),
        slew_ns => spice_number(slew_ns),
        load_pf => spice_number(load_pf),
    };
    let state = minijinja::context! { label => state_label(&stimulus.side), levels => levels, points => vec![point] };
    let context = minijinja::context! {
        timing_type => "combinational",
        cell => bench.model.subckt.name.clone(),
        related_pin => stimulus.pin.clone(),
        output => bench.model.output.clone(),
        output_edge => if stimulus.output_rises { "RISE" } else { "FALL" },
        input_edge => if stimulus.input_rises { "RISE" } else { "FALL" },
        corner => bench.corner.name.clone(),
        models => config::model_library()?.to_string_lossy(),
        process => bench.corner.process.clone(),
        subckt => bench.subckt.file_name().context("the subcircuit path has no file name")?.to_string_lossy(),
        temp => bench.corner.temp,
        vdd => vdd,
        side_pins => stimulus.side.iter().map(|(name, _)| name.clone()).collect::<Vec<_>>(),
        ports => bench.model.subckt.ports.clone(),
        hold_output => None::<f64>,
        input_threshold => volts(input_threshold),
        output_threshold => volts(output_threshold),
        slew_trig => volts(trig),
        slew_targ => volts(targ),
        start_level => if stimulus.input_rises { 0.0 } else { vdd },
        end_level => if stimulus.input_rises { vdd } else { 0.0 },
        step => STEP,
        states => vec![state],
    };
    deck::render("delay.sp.j2", context)
}

/// Delay and transition of the one point of an edge deck's log, which must name its side state.
pub fn read_edge(log: &RunLog, stimulus: &Stimulus) -> Result<Edge> {
    let deck = log.deck.display();
    let printed = log.points(&["delay", "transition"])?;
    let [(marker, values)] = printed.as_slice() else {
        bail!("{deck}: one point expected, {} printed\n{}", printed.len(), log.tail(20));
    };
    let label = state_label(&stimulus.side);
    if marker.split_whitespace().next() != Some(label.as_str()) {
        bail!("{deck}: point '{marker}' printed where side state {label} was expected");
    }
    let [delay, transition] = values.as_slice() else {
        bail!("{deck}: {} measures printed, not a delay and a transition", values.len());
    };
    let edge = Edge { delay_ns: delay * 1e9, transition_ns: transition * 1e9 };
    if !(edge.delay_ns.is_finite() && edge.delay_ns > 0.0 && edge.transition_ns.is_finite() && edge.transition_ns > 0.0) {
        bail!("{deck}: delay {} ns and transition {} ns are not a gate's", edge.delay_ns, edge.transition_ns);
    }
    Ok(edge)
}

fn run_edge(bench: &Bench, stimulus: &Stimulus, slew_ns: f64, load_pf: f64, dir: &Path) -> Result<Edge> {
    let text = edge_deck(bench, stimulus, slew_ns, load_pf)?;
    std::fs::create_dir_all(dir).with_context(|| format!("cannot make run folder {}", dir.display()))?;
    let name = bench.subckt.file_name().context("the subcircuit path has no file name")?;
    std::fs::copy(bench.subckt, dir.join(name)).with_context(|| format!("cannot copy {}", bench.subckt.display()))?;
    let log = runner::run_deck(dir, "edge", &text)?;
    read_edge(&log, stimulus)
}

fn edge_name(stimulus: &Stimulus) -> String {
    format!("{}_{}", stimulus.pin, if stimulus.output_rises { "rise" } else { "fall" })
}

/// cell_rise and cell_fall of every input at one ramp and load, each edge in its own folder under `dir`.
fn measure_inputs(bench: &Bench, slew_ns: f64, load_pf: f64, dir: &Path) -> Result<Vec<InputDelay>> {
    stimuli(bench.model)?
        .iter()
        .map(|(rise, fall)| {
            Ok(InputDelay {
                pin: rise.pin.clone(),
                rise: run_edge(bench, rise, slew_ns, load_pf, &dir.join(edge_name(rise)))?,
                fall: run_edge(bench, fall, slew_ns, load_pf, &dir.join(edge_name(fall)))?,
            })
        })
        .collect()
}

// gates

/// A gate's fresh operating point at a base corner and every input's delays there.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct FreshGate {
    pub gate: String,
    pub corner: String,
    pub pin_capacitance_pf: f64,
    pub load_pf: f64,
    /// every ramp of the iteration, the one used last
    pub ramps_ns: Vec<f64>,
    pub inputs: Vec<InputDelay>,
}

impl FreshGate {
    pub fn slew_ns(&self) -> f64 {
        *self.ramps_ns.last().expect("the iteration keeps its start")
    }
}

/// Load from the fresh capacitance of pin A, ramp from the iteration, then every input.
pub fn measure_fresh(model: &CellModel, corner: &Corner, conventions: &Conventions, subckt: &Path, dir: &Path) -> Result<FreshGate> {
    let gate = &model.subckt.name;
    let bench = Bench { model, corner, conventions, subckt };
    let (pin, states) = measured_pins(model)?
        .into_iter()
        .find(|(pin, _)| pin == REFERENCE_PIN)
        .ok_or_else(|| anyhow!("{gate}: input {REFERENCE_PIN} is not measured"))?;
    let capacitance = measure_pin(model, &pin, &states, corner, subckt, dir)?;
    let load_pf = LOAD_MULTIPLE * capacitance.mean_pf();

    let (rise, fall) = stimuli(model)?
        .into_iter()
        .find(|(rise, _)| rise.pin == REFERENCE_PIN)
        .ok_or_else(|| anyhow!("{gate}: input {REFERENCE_PIN} has no stimulus"))?;
    let mut run = 0;
    let ramps_ns = converge_slew(START_SLEW_NS, |slew_ns| {
        run += 1;
        let folder = dir.join(format!("ramp_{run}"));
        let rising = run_edge(&bench, &rise, slew_ns, load_pf, &folder.join("rise"))?;
        let falling = run_edge(&bench, &fall, slew_ns, load_pf, &folder.join("fall"))?;
        Ok(0.5 * (rising.transition_ns + falling.transition_ns))
    })
    .with_context(|| format!("{gate} at {}", corner.name))?;
    let slew_ns = *ramps_ns.last().expect("the iteration keeps its start");

    let inputs = measure_inputs(&bench, slew_ns, load_pf, &dir.join("inputs"))?;
    Ok(FreshGate { gate: gate.clone(), corner: corner.name.clone(), pin_capacitance_pf: capacitance.mean_pf(), load_pf, ramps_ns, inputs })
}

/// One gate at one aged corner, beside its fresh figures at the base corner.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct AgedGate {
    pub gate: String,
    pub variant: String,
    pub corner: String,
    pub ageing: AgeingRecord,
    pub fresh: FreshGate,
    pub aged: Vec<InputDelay>,
    /// slowest input of the fresh runs, whose aged delays the increase takes
    pub slowest: String,
    /// slowest input of the aged runs, which can differ
    pub aged_slowest: String,
    pub fresh_delay: InputDelay,
    pub aged_delay: InputDelay,
    pub increase: Increase,
}

impl AgedGate {
    pub fn new(fresh: FreshGate, variant: &Variant, ageing: AgeingRecord, aged: Vec<InputDelay>) -> Result<AgedGate> {
        let fresh_delay = slowest_input(&fresh.inputs).with_context(|| format!("{} fresh at {}", fresh.gate, fresh.corner))?.clone();
        let aged_slowest = slowest_input(&aged).with_context(|| format!("{} at {}", fresh.gate, variant.name))?.pin.clone();
        let aged_delay = aged
            .iter()
            .find(|input| input.pin == fresh_delay.pin)
            .cloned()
            .ok_or_else(|| anyhow!("{} at {}: input {} has no aged delay", fresh.gate, variant.name, fresh_delay.pin))?;
        let increase = increase(&fresh_delay, &aged_delay).with_context(|| format!("{} at {}", fresh.gate, variant.name))?;
        Ok(AgedGate {
            gate: fresh.gate.clone(),
            variant: variant.name.clone(),
            corner: variant.corner.name.clone(),
            ageing,
            slowest: fresh_delay.pin.clone(),
            aged_slowest,
            fresh_delay,
            aged_delay,
            increase,
            fresh,
            aged,
        })
    }
}

// study

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Study {
    pub run: String,
    pub config: String,
    pub ngspice: String,
    pub gates: Vec<AgedGate>,
}

pub struct Settings<'a> {
    pub config_path: &'a Path,
    pub build: &'a Path,
    pub run: &'a str,
    pub jobs: usize,
}

pub fn study_dir(build: &Path) -> PathBuf {
    build.join("study").join("nbti_gates")
}

/// Fresh runs at every base corner, then aged runs at every variant, `jobs` ngspice runs at once.
pub fn run_study(settings: &Settings, study: &StudyConfig, ageing: &AgeingInput) -> Result<Study> {
    let kit_path = config::kit_spice()?;
    let kit_text = std::fs::read_to_string(&kit_path).with_context(|| format!("cannot read {}", config::shown_path(&kit_path)))?;
    let models = study.gates.iter().map(|gate| gate_model(gate, &kit_text, &kit_path)).collect::<Result<Vec<_>>>()?;

    let bases = study.base_corners();
    let aged_corners: Vec<&Corner> = study.variants.iter().map(|variant| &variant.corner).collect();
    let corners: Vec<&Corner> = bases.iter().chain(aged_corners.iter().copied()).collect();
    let root = study_dir(settings.build);
    crate::characterise::flow::preflight(&corners, &crate::characterise::flow::Needs::everything(), Some(ageing), &[root.clone()])?;

    let mut conventions = BTreeMap::new();
    for base in &bases {
        let kit = crate::liberty::parse_file(&base.kit_liberty()?)?;
        conventions.insert(base.name.clone(), crate::liberty::conventions(&kit)?);
    }

    let pool = rayon::ThreadPoolBuilder::new().num_threads(settings.jobs.max(1)).build()?;

    // fresh gates at each base corner
    let fresh_jobs: Vec<(&Corner, &CellModel)> = bases.iter().flat_map(|base| models.iter().map(move |model| (base, model))).collect();
    let fresh: Vec<FreshGate> = pool.install(|| {
        fresh_jobs
            .par_iter()
            .map(|(base, model)| {
                let gate = &model.subckt.name;
                let dir = root.join("fresh").join(&base.name);
                let subckt = write_kit_subckt(gate, &dir.join("netlist"))?;
                measure_fresh(model, base, &conventions[&base.name], &subckt, &dir.join(gate))
                    .with_context(|| format!("{gate} fresh at {}", base.name))
            })
            .collect::<Result<Vec<_>>>()
    })?;

    // aged gates at each variant, at the fresh ramp and load of the base corner
    let aged_jobs: Vec<(&Variant, &CellModel)> = study.variants.iter().flat_map(|variant| models.iter().map(move |model| (variant, model))).collect();
    let gates: Vec<AgedGate> = pool.install(|| {
        aged_jobs
            .par_iter()
            .map(|(variant, model)| {
                let gate = &model.subckt.name;
                let base = base_corner(&variant.corner);
                let fresh_gate = fresh
                    .iter()
                    .find(|known| &known.gate == gate && known.corner == base.name)
                    .ok_or_else(|| anyhow!("{gate} has no fresh figures at {}", base.name))?;
                let dir = root.join(&variant.name);
                let netlists = dir.join("netlist").join(&variant.corner.name);
                let (record, subckt) = write_aged_netlist(model, &kit_text, &variant.corner, ageing, &netlists)?;
                let bench = Bench { model, corner: &variant.corner, conventions: &conventions[&base.name], subckt: &subckt };
                let aged = measure_inputs(&bench, fresh_gate.slew_ns(), fresh_gate.load_pf, &dir.join(gate))
                    .with_context(|| format!("{gate} at {}", variant.name))?;
                AgedGate::new(fresh_gate.clone(), variant, record, aged)
            })
            .collect::<Result<Vec<_>>>()
    })?;

    Ok(Study {
        run: settings.run.to_string(),
        config: settings.config_path.display().to_string(),
        ngspice: deck::ngspice_version()?,
        gates,
    })
}

// results file

/// Delay increase after three years from the gate table of "NBTI Induced Performance Degradation
/// in Logic and Memory Circuits", section on NBTI in logic circuits.
pub const SLIDES: [(&str, &str, f64); 5] = [
    ("sky130_fd_sc_hd__inv_1", "inverter", 21.81),
    ("sky130_fd_sc_hd__nand2_1", "NAND2", 17.93),
    ("sky130_fd_sc_hd__nand3_1", "NAND3", 14.75),
    ("sky130_fd_sc_hd__nor2_1", "NOR2", 26.79),
    ("sky130_fd_sc_hd__nor3_1", "NOR3", 26.87),
];

const SLIDES_TITLE: &str = "\"NBTI Induced Performance Degradation in Logic and Memory Circuits\"";

fn short(gate: &str) -> &str {
    gate.strip_prefix(KIT_PREFIX).unwrap_or(gate)
}

fn stress_text(record: &AgeingRecord) -> String {
    let share = match record.signal_probability {
        Some(probability) => format!("sp {probability}"),
        None => "dc".to_string(),
    };
    format!("{} y, {share}, {} C, {:.2} V", record.years, record.stress_temp, record.stress_vdd)
}

fn is_kind(gate: &str, kind: &str) -> bool {
    short(gate).starts_with(kind)
}

fn average(values: &[f64]) -> Option<f64> {
    (!values.is_empty()).then(|| values.iter().sum::<f64>() / values.len() as f64)
}

/// Ageing time of the slides' gate table, which picks the aged corner of the NOR against NAND sentences.
pub const SLIDES_YEARS: f64 = 3.0;

/// Columns of the operating point and delay tables, by which the results file is also read back.
pub const POINT_COLUMNS: [&str; 6] = ["gate", "base corner", "slowest input", "capacitance of A (fF)", "load (fF)", "input ramp (ps)"];
pub const DELAY_COLUMNS: [&str; 12] = [
    "gate",
    "aged corner",
    "input",
    "fresh cell_rise (ps)",
    "fresh cell_fall (ps)",
    "fresh delay (ps)",
    "aged cell_rise (ps)",
    "aged cell_fall (ps)",
    "aged delay (ps)",
    "rise (%)",
    "fall (%)",
    "mean (%)",
];

fn table_head(columns: &[&str]) -> String {
    format!("| {} |\n|{}", columns.join(" | "), "---|".repeat(columns.len()))
}

fn shift_range(gates: &[&AgedGate]) -> String {
    let shifts: Vec<f64> = gates.iter().flat_map(|gate| gate.ageing.devices.iter().map(|device| device.shift_mv)).collect();
    let least = shifts.iter().copied().fold(f64::INFINITY, f64::min);
    let most = shifts.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if format!("{least:.2}") == format!("{most:.2}") { format!("{least:.2} mV") } else { format!("{least:.2} to {most:.2} mV") }
}

/// Share of cell_rise in the sum of cell_rise and cell_fall of the slowest fresh input, in percent.
fn rise_share_pct(gate: &AgedGate) -> f64 {
    100.0 * gate.fresh_delay.rise.delay_ns / (gate.fresh_delay.rise.delay_ns + gate.fresh_delay.fall.delay_ns)
}

fn verdict(points: f64) -> (&'static str, &'static str) {
    if points > 0.0 {
        ("more", "than")
    } else if points < 0.0 {
        ("less", "than")
    } else {
        ("as much", "as")
    }
}

impl Study {
    fn variant_names(&self) -> Vec<&str> {
        let mut names: Vec<&str> = Vec::new();
        for gate in &self.gates {
            if !names.contains(&gate.variant.as_str()) {
                names.push(&gate.variant);
            }
        }
        names
    }

    fn of_variant(&self, variant: &str) -> Vec<&AgedGate> {
        self.gates.iter().filter(|gate| gate.variant == variant).collect()
    }

    fn of_kind(&self, variant: &str, kind: &str) -> Vec<&AgedGate> {
        self.of_variant(variant).into_iter().filter(|gate| is_kind(&gate.gate, kind)).collect()
    }

    /// Gates of a variant by mean increase, most degraded first.
    pub fn ordering(&self, variant: &str) -> Vec<&AgedGate> {
        let mut gates = self.of_variant(variant);
        gates.sort_by(|a, b| b.increase.mean_pct.total_cmp(&a.increase.mean_pct));
        gates
    }

    /// Mean increase of the NOR gates less that of the NAND gates, in points, with both means.
    pub fn nor_against_nand(&self, variant: &str) -> Option<(f64, f64, f64)> {
        let of = |kind: &str| average(&self.of_kind(variant, kind).iter().map(|gate| gate.increase.mean_pct).collect::<Vec<_>>());
        let (nor, nand) = (of("nor")?, of("nand")?);
        Some((nor, nand, nor - nand))
    }

    /// The first variant aged for the slides' three years, else the first variant.
    pub fn slides_variant(&self) -> Option<&str> {
        let names = self.variant_names();
        let aged_as_slides = names.iter().find(|name| self.of_variant(name).first().is_some_and(|gate| gate.ageing.years == SLIDES_YEARS));
        aged_as_slides.or(names.first()).copied()
    }

    pub fn markdown(&self) -> String {
        use std::fmt::Write as _;
        let mut out = String::new();
        let _ = writeln!(out, "# NBTI degradation of simple gates\n");
        let _ = writeln!(
            out,
            "Generated by `scaledlib study nbti-gates` (scaledlib {}) from its own ngspice runs, run {}, configuration {}, {}. \
Run `make study` to write it again.\n",
            env!("CARGO_PKG_VERSION"),
            self.run,
            self.config,
            self.ngspice.split_whitespace().next().unwrap_or("ngspice")
        );
        let _ = writeln!(
            out,
            "Each gate is aged with the netlist writer of the libraries and simulated at the conditions of its base corner. \
It drives {LOAD_MULTIPLE} times the fresh capacitance of its pin {REFERENCE_PIN} (the mean of rise and fall) from an input ramp equal to its own fresh output transition at that load, \
found by repeating the run with the mean of the rising and falling transitions of {REFERENCE_PIN} as the next ramp until two ramps agree within {}% (at most {SLEW_ITERATIONS} runs). \
The other inputs are held at their non-controlling levels. The delay of a gate is the mean of cell_rise and cell_fall of its slowest fresh input, and the aged delay is that of the same input at the same ramp and load. \
Ramps and transitions are taken between the slew thresholds of the kit's library at the base corner. \
The study is a comparison with the reference slides and passes or fails nothing.\n",
            SLEW_AGREEMENT * 100.0
        );

        let variants = self.variant_names();
        let _ = writeln!(out, "## Aged corners\n");
        let _ = writeln!(out, "| aged corner | corner | stress | dVt_ref (mV) |\n|---|---|---|---|");
        for variant in &variants {
            if let Some(gate) = self.of_variant(variant).first() {
                let _ = writeln!(out, "| {variant} | {} | {} | {:.1} |", gate.corner, stress_text(&gate.ageing), gate.ageing.dvt_ref_mv);
            }
        }

        let _ = writeln!(out, "\n## Operating points\n");
        let _ = writeln!(out, "Fresh figures at each base corner, which the aged runs of its aged corners reuse.\n");
        let _ = writeln!(out, "{}", table_head(&POINT_COLUMNS));
        let mut written: Vec<(&str, &str)> = Vec::new();
        for gate in &self.gates {
            let key = (gate.gate.as_str(), gate.fresh.corner.as_str());
            if written.contains(&key) {
                continue;
            }
            written.push(key);
            let _ = writeln!(
                out,
                "| {} | {} | {} | {:.3} | {:.3} | {:.2} |",
                short(&gate.gate),
                gate.fresh.corner,
                gate.slowest,
                gate.fresh.pin_capacitance_pf * 1e3,
                gate.fresh.load_pf * 1e3,
                gate.fresh.slew_ns() * 1e3
            );
        }

        let _ = writeln!(out, "\n## Delays\n");
        let _ = writeln!(
            out,
            "cell_rise, cell_fall and their mean for the slowest fresh input, fresh at the base corner and aged at each aged corner, and the increase of each. \
An aged slowest input that differs is given in parentheses.\n"
        );
        let _ = writeln!(out, "{}", table_head(&DELAY_COLUMNS));
        for gate in &self.gates {
            let input = if gate.aged_slowest == gate.slowest { gate.slowest.clone() } else { format!("{} (aged {})", gate.slowest, gate.aged_slowest) };
            let (fresh, aged) = (&gate.fresh_delay, &gate.aged_delay);
            let _ = writeln!(
                out,
                "| {} | {} | {input} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} |",
                short(&gate.gate),
                gate.variant,
                fresh.rise.delay_ns * 1e3,
                fresh.fall.delay_ns * 1e3,
                fresh.mean_ns() * 1e3,
                aged.rise.delay_ns * 1e3,
                aged.fall.delay_ns * 1e3,
                aged.mean_ns() * 1e3,
                gate.increase.rise_pct,
                gate.increase.fall_pct,
                gate.increase.mean_pct
            );
        }

        let _ = writeln!(out, "\n## Against the reference slides\n");
        let _ = writeln!(
            out,
            "The slides' figures are the delay increase after three years from the gate table of {SLIDES_TITLE}, section on NBTI in logic circuits. The other columns are the mean increase of this study.\n"
        );
        let _ = write!(out, "| gate | slides, three years (%) |");
        for variant in &variants {
            let _ = write!(out, " {variant} (%) |");
        }
        let _ = writeln!(out, "\n|---|---|{}", "---|".repeat(variants.len()));
        for (gate, label, figure) in SLIDES {
            let _ = writeln!(out, "| {} ({label}) | {figure:.2} |{}", short(gate), self.mean_cells(gate, &variants));
        }

        let _ = writeln!(out, "\n## Ordering\n");
        let _ = writeln!(out, "| source | most degraded first |\n|---|---|");
        let mut slides: Vec<_> = SLIDES.to_vec();
        slides.sort_by(|a, b| b.2.total_cmp(&a.2));
        let listed: Vec<String> = slides.iter().map(|(gate, _, figure)| format!("{} {figure:.2}", short(gate))).collect();
        let _ = writeln!(out, "| slides, three years | {} |", listed.join(", "));
        for variant in &variants {
            let listed: Vec<String> = self.ordering(variant).iter().map(|gate| format!("{} {:.2}", short(&gate.gate), gate.increase.mean_pct)).collect();
            let _ = writeln!(out, "| {variant} | {} |", listed.join(", "));
        }
        let slides_order: Vec<&str> = slides.iter().map(|(gate, _, _)| *gate).collect();
        let differing: Vec<&str> = variants
            .iter()
            .copied()
            .filter(|variant| self.ordering(variant).iter().map(|gate| gate.gate.as_str()).collect::<Vec<_>>() != slides_order)
            .collect();
        if differing.is_empty() {
            let _ = writeln!(out, "\nAt every aged corner the gates fall in the slides' order.");
        } else {
            let _ = writeln!(out, "\nThe order differs from the slides' at {}.", differing.join(", "));
        }

        let _ = writeln!(out, "\n## NOR against NAND\n");
        let _ = writeln!(out, "Mean delay increase, averaged over nor2_1 and nor3_1 and over nand2_1 and nand3_1.\n");
        let _ = writeln!(out, "| source | NOR (%) | NAND (%) | NOR less NAND (points) | NOR over NAND |\n|---|---|---|---|---|");
        if let Some((nor, nand, points)) = slides_against() {
            let _ = writeln!(out, "| slides, three years | {nor:.2} | {nand:.2} | {points:.2} | {:.2} |", nor / nand);
        }
        for variant in &variants {
            if let Some((nor, nand, points)) = self.nor_against_nand(variant) {
                let _ = writeln!(out, "| {variant} | {nor:.2} | {nand:.2} | {points:.2} | {:.2} |", nor / nand);
            }
        }
        for sentence in [self.nor_sentence(), self.why_sentence()].into_iter().flatten() {
            let _ = writeln!(out, "\n{sentence}");
        }

        let standby = self.standby_groups();
        if !standby.is_empty() {
            let _ = writeln!(out, "\n## Stress supply\n");
            let _ = writeln!(out, "The same aged corner stressed at different supplies, mean increase in %.\n");
            for group in standby {
                let _ = write!(out, "| gate |");
                for variant in &group {
                    let stress = self.of_variant(variant).first().map(|gate| format!("{:.2} V", gate.ageing.stress_vdd)).unwrap_or_default();
                    let _ = write!(out, " {variant}, stressed at {stress} |");
                }
                let _ = writeln!(out, "\n|---|{}", "---|".repeat(group.len()));
                for (gate, _, _) in SLIDES {
                    let _ = writeln!(out, "| {} |{}", short(gate), self.mean_cells(gate, &group));
                }
            }
        }

        let _ = writeln!(out, "\n## Threshold shifts\n");
        let _ = writeln!(out, "| gate | aged corner | PMOS: gate pin, stress probability, shift (mV) |\n|---|---|---|");
        for gate in &self.gates {
            let devices: Vec<String> =
                gate.ageing.devices.iter().map(|device| format!("{} {} {} {:.2}", device.device, device.gate, device.alpha, device.shift_mv)).collect();
            let _ = writeln!(out, "| {} | {} | {} |", short(&gate.gate), gate.variant, devices.join("; "));
        }
        out
    }

    fn mean_cells(&self, gate: &str, variants: &[&str]) -> String {
        variants
            .iter()
            .map(|variant| match self.gates.iter().find(|known| known.gate == gate && known.variant == *variant) {
                Some(known) => format!(" {:.2} |", known.increase.mean_pct),
                None => " not run |".to_string(),
            })
            .collect()
    }

    /// Variants of one corner name stressed at different conditions, in configuration order.
    fn standby_groups(&self) -> Vec<Vec<&str>> {
        let variants = self.variant_names();
        let corner_of = |variant: &str| self.of_variant(variant).first().map(|gate| gate.corner.clone());
        let mut groups: Vec<Vec<&str>> = Vec::new();
        for variant in &variants {
            let corner = corner_of(variant);
            match groups.iter_mut().find(|group| corner_of(group[0]) == corner) {
                Some(group) => group.push(variant),
                None => groups.push(vec![variant]),
            }
        }
        groups.retain(|group| group.len() > 1);
        groups
    }

    /// Whether and by how much the NOR gates degrade more than the NAND gates at the slides' aged
    /// corner, against the slides, and whether the other aged corners agree.
    pub fn nor_sentence(&self) -> Option<String> {
        let variant = self.slides_variant()?;
        let (nor, nand, points) = self.nor_against_nand(variant)?;
        let (slides_nor, slides_nand, slides_points) = slides_against()?;
        let (word, joiner) = verdict(points);
        let mut sentence = format!(
            "On sky130 the NOR gates degrade {word} {joiner} the NAND gates, at {variant} by {:.2} points ({nor:.2}% against {nand:.2}% mean delay increase, {:.2} times as much), \
where the slides give {slides_points:.2} points ({slides_nor:.2}% against {slides_nand:.2}%)",
            points.abs(),
            nor / nand
        );
        let others: Vec<(&str, f64)> = self
            .variant_names()
            .into_iter()
            .filter(|other| *other != variant)
            .filter_map(|other| self.nor_against_nand(other).map(|(_, _, points)| (other, points)))
            .collect();
        let (agreeing, reversed): (Vec<_>, Vec<_>) = others.iter().partition(|(_, other)| verdict(*other) == verdict(points));
        if !others.is_empty() && reversed.is_empty() {
            let least = agreeing.iter().map(|(_, other)| other.abs()).fold(f64::INFINITY, f64::min);
            let most = agreeing.iter().map(|(_, other)| other.abs()).fold(f64::NEG_INFINITY, f64::max);
            sentence += &format!(", and {word} at the other aged corners too, by {least:.2} to {most:.2} points");
        } else if !reversed.is_empty() {
            let names: Vec<&str> = reversed.iter().map(|(name, _)| *name).collect();
            sentence += &format!(", and not so at {}", names.join(", "));
        }
        Some(sentence + ".")
    }

    /// Why, from the shifts and the stacks: which edge the shifts slow, how much, and what share of
    /// the delay that edge is in each kind of gate.
    pub fn why_sentence(&self) -> Option<String> {
        let variant = self.slides_variant()?;
        let (nors, nands) = (self.of_kind(variant, "nor"), self.of_kind(variant, "nand"));
        let rise = |gates: &[&AgedGate]| average(&gates.iter().map(|gate| gate.increase.rise_pct).collect::<Vec<_>>());
        let share = |gates: &[&AgedGate]| average(&gates.iter().map(|gate| rise_share_pct(gate)).collect::<Vec<_>>());
        let (nor_rise, nand_rise, nor_share, nand_share) = (rise(&nors)?, rise(&nands)?, share(&nors)?, share(&nands)?);
        let both: Vec<&&AgedGate> = nors.iter().chain(nands.iter()).collect();
        let fall_most = both.iter().map(|gate| gate.increase.fall_pct.abs()).fold(0.0, f64::max);
        let rise_least = both.iter().map(|gate| gate.increase.rise_pct).fold(f64::INFINITY, f64::min);

        let edge = if fall_most < rise_least {
            format!("NBTI shifts only the PMOS, so at {variant} it slows the rising output and moves cell_fall by at most {fall_most:.2}%")
        } else {
            format!("NBTI shifts only the PMOS, yet at {variant} it moves cell_fall by up to {fall_most:.2}% against a cell_rise increase of at least {rise_least:.2}%")
        };
        let raise = match (nor_rise > nand_rise, nor_share > nand_share) {
            (true, true) => "so both the larger increase of cell_rise and its larger share raise the mean increase of the NOR gates",
            (false, true) => "so only the larger share of cell_rise raises the mean increase of the NOR gates",
            (true, false) => "so only the larger increase of cell_rise raises the mean increase of the NOR gates",
            (false, false) => "so neither the increase of cell_rise nor its share raises the mean increase of the NOR gates",
        };
        Some(format!(
            "{edge}, and a NOR gate pulls up through its PMOS in series, shifted by {}, where its cell_rise grows by {nor_rise:.2}% on average and makes up {nor_share:.1}% of its fresh delay, \
while a NAND gate pulls up through one of its parallel PMOS, shifted by {}, and has its NMOS in series, where its cell_rise grows by {nand_rise:.2}% and makes up {nand_share:.1}%, {raise}.",
            shift_range(&nors),
            shift_range(&nands)
        ))
    }
}

/// The slides' mean increase of NOR2 and NOR3, of NAND2 and NAND3, and their difference in points.
fn slides_against() -> Option<(f64, f64, f64)> {
    let of = |kind: &str| average(&SLIDES.iter().filter(|(gate, _, _)| is_kind(gate, kind)).map(|(_, _, figure)| *figure).collect::<Vec<_>>());
    let (nor, nand) = (of("nor")?, of("nand")?);
    Some((nor, nand, nor - nand))
}

/// Runs the study and writes the results file whole, and the figures as JSON beside the run folders.
pub fn run(settings: &Settings, ageing_path: &Path, out: &Path) -> Result<Study> {
    let study_config = StudyConfig::load(settings.config_path)?;
    let ageing = AgeingInput::load(ageing_path, None)?;
    let folder = match out.parent() {
        Some(parent) if !parent.as_os_str().is_empty() => parent.to_path_buf(),
        _ => PathBuf::from("."),
    };
    crate::output::ensure_writable(&folder)?;
    let study = run_study(settings, &study_config, &ageing)?;
    crate::output::write_atomic(&study_dir(settings.build).join("study.json"), serde_json::to_string_pretty(&study)?)?;
    crate::output::write_atomic(out, study.markdown())?;
    Ok(study)
}

// results file read back

/// A row of the operating point table, in the file's units.
#[derive(Debug, Clone, PartialEq)]
pub struct PointRow {
    pub gate: String,
    pub corner: String,
    pub input: String,
    pub capacitance_ff: f64,
    pub load_ff: f64,
    pub ramp_ps: f64,
}

/// cell_rise, cell_fall and their mean as printed, in ps or in %.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Printed {
    pub rise: f64,
    pub fall: f64,
    pub mean: f64,
}

/// A row of the delay table, in the file's units.
#[derive(Debug, Clone, PartialEq)]
pub struct DelayRow {
    pub gate: String,
    pub variant: String,
    pub input: String,
    pub fresh_ps: Printed,
    pub aged_ps: Printed,
    pub increase_pct: Printed,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Results {
    pub run: String,
    pub points: Vec<PointRow>,
    pub delays: Vec<DelayRow>,
}

fn table_cells(line: &str) -> Option<Vec<&str>> {
    let inner = line.trim().strip_prefix('|')?.strip_suffix('|')?;
    Some(inner.split('|').map(str::trim).collect())
}

/// The rows of the table under `## heading`, whose header must read `columns`.
fn section_rows<'a>(text: &'a str, heading: &str, columns: &[&str]) -> Result<Vec<Vec<&'a str>>> {
    let mut lines = text.lines().skip_while(|line| line.trim() != format!("## {heading}")).skip(1);
    if text.lines().all(|line| line.trim() != format!("## {heading}")) {
        bail!("no section {heading}");
    }
    let header = lines.by_ref().find(|line| line.trim_start().starts_with('|')).ok_or_else(|| anyhow!("section {heading} has no table"))?;
    if table_cells(header).as_deref() != Some(columns) {
        bail!("section {heading}: the header reads '{}', not '| {} |'", header.trim(), columns.join(" | "));
    }
    let separator = lines.next().unwrap_or_default();
    if !table_cells(separator).is_some_and(|cells| cells.iter().all(|cell| cell.len() >= 3 && cell.chars().all(|c| c == '-'))) {
        bail!("section {heading}: '{}' is not the separator line", separator.trim());
    }
    let mut rows = Vec::new();
    for line in lines.take_while(|line| !line.trim().is_empty()) {
        let cells = table_cells(line).ok_or_else(|| anyhow!("section {heading}: '{}' is not a table row", line.trim()))?;
        if cells.len() != columns.len() {
            bail!("section {heading}: '{}' has {} cells, not {}", line.trim(), cells.len(), columns.len());
        }
        rows.push(cells);
    }
    if rows.is_empty() {
        bail!("section {heading}: the table has no rows");
    }
    Ok(rows)
}

fn cell_number(cells: &[&str], index: usize, columns: &[&str]) -> Result<f64> {
    let value: f64 = cells[index].parse().map_err(|_| anyhow!("{} '{}' of row '{}' is not a number", columns[index], cells[index], cells.join(" | ")))?;
    if !value.is_finite() {
        bail!("{} of row '{}' is not finite", columns[index], cells.join(" | "));
    }
    Ok(value)
}

/// The input of an input cell, without the aged slowest input in parentheses.
fn input_of(cell: &str) -> Result<String> {
    cell.split_whitespace().next().map(str::to_string).ok_or_else(|| anyhow!("an input cell is empty"))
}

impl Results {
    pub fn load(path: &Path) -> Result<Results> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read results file {}", path.display()))?;
        Results::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Results> {
        let run = text
            .lines()
            .find(|line| line.starts_with("Generated by `scaledlib study nbti-gates`"))
            .and_then(|line| line.split(", ").find_map(|part| part.strip_prefix("run ")))
            .ok_or_else(|| anyhow!("no line names the run"))?
            .to_string();

        let points = section_rows(text, "Operating points", &POINT_COLUMNS)?
            .iter()
            .map(|cells| {
                let number = |index| cell_number(cells, index, &POINT_COLUMNS);
                Ok(PointRow {
                    gate: cells[0].to_string(),
                    corner: cells[1].to_string(),
                    input: input_of(cells[2])?,
                    capacitance_ff: number(3)?,
                    load_ff: number(4)?,
                    ramp_ps: number(5)?,
                })
            })
            .collect::<Result<Vec<_>>>()?;

        let delays = section_rows(text, "Delays", &DELAY_COLUMNS)?
            .iter()
            .map(|cells| {
                let printed = |first: usize| -> Result<Printed> {
                    Ok(Printed {
                        rise: cell_number(cells, first, &DELAY_COLUMNS)?,
                        fall: cell_number(cells, first + 1, &DELAY_COLUMNS)?,
                        mean: cell_number(cells, first + 2, &DELAY_COLUMNS)?,
                    })
                };
                Ok(DelayRow {
                    gate: cells[0].to_string(),
                    variant: cells[1].to_string(),
                    input: input_of(cells[2])?,
                    fresh_ps: printed(3)?,
                    aged_ps: printed(6)?,
                    increase_pct: printed(9)?,
                })
            })
            .collect::<Result<Vec<_>>>()?;
        Ok(Results { run, points, delays })
    }

    pub fn point(&self, gate: &str, corner: &str) -> Result<&PointRow> {
        let found: Vec<_> = self.points.iter().filter(|row| row.gate == gate && row.corner == corner).collect();
        match found.as_slice() {
            [row] => Ok(row),
            _ => bail!("{} operating points of {gate} at {corner}, where one is expected", found.len()),
        }
    }

    pub fn delay(&self, gate: &str, variant: &str) -> Result<&DelayRow> {
        let found: Vec<_> = self.delays.iter().filter(|row| row.gate == gate && row.variant == variant).collect();
        match found.as_slice() {
            [row] => Ok(row),
            _ => bail!("{} delay rows of {gate} at {variant}, where one is expected", found.len()),
        }
    }
}

/// Half a unit of the last printed digit of the delays and increases.
const PRINTED_HALF_UNIT: f64 = 0.005;
/// Half a unit of the last printed digit of the capacitance and load, in fF.
const PRINTED_HALF_UNIT_FF: f64 = 0.0005;

/// The increases of a delay row that do not follow from its printed delays within the rounding
/// of the printed figures.
pub fn increase_misses(row: &DelayRow) -> Vec<String> {
    let pairs = [("rise", row.fresh_ps.rise, row.aged_ps.rise, row.increase_pct.rise), ("fall", row.fresh_ps.fall, row.aged_ps.fall, row.increase_pct.fall), ("mean", row.fresh_ps.mean, row.aged_ps.mean, row.increase_pct.mean)];
    let mut misses = Vec::new();
    for (edge, fresh, aged, printed) in pairs {
        let calculated = 100.0 * (aged / fresh - 1.0);
        let rounding = 100.0 * PRINTED_HALF_UNIT * (1.0 / fresh + aged / (fresh * fresh)) + PRINTED_HALF_UNIT + 1e-9;
        if !(fresh > 0.0 && (printed - calculated).abs() <= rounding) {
            misses.push(format!("{} at {}: {edge} increase {printed:.2}% printed, {calculated:.4}% from {aged} ps against {fresh} ps", row.gate, row.variant));
        }
    }
    let mean = |printed: &Printed| 0.5 * (printed.rise + printed.fall);
    for (what, printed) in [("fresh", &row.fresh_ps), ("aged", &row.aged_ps)] {
        if (printed.mean - mean(printed)).abs() > 2.0 * PRINTED_HALF_UNIT + 1e-9 {
            misses.push(format!("{} at {}: {what} delay {} ps is not the mean of {} ps and {} ps", row.gate, row.variant, printed.mean, printed.rise, printed.fall));
        }
    }
    misses
}

/// An operating point whose load is not LOAD_MULTIPLE times its capacitance within the rounding.
pub fn load_miss(point: &PointRow) -> Option<String> {
    let calculated = LOAD_MULTIPLE * point.capacitance_ff;
    let rounding = (LOAD_MULTIPLE + 1.0) * PRINTED_HALF_UNIT_FF + 1e-9;
    ((point.load_ff - calculated).abs() > rounding)
        .then(|| format!("{} at {}: load {} fF is not {LOAD_MULTIPLE} times {} fF", point.gate, point.corner, point.load_ff, point.capacitance_ff))
}

// second simulation

/// Largest difference between a figure of the results file and the second simulation.
pub const SECOND_AGREEMENT: f64 = 0.02;

/// What a second simulation testbench measures, in ns: the slowest input fresh and aged, the
/// fresh output transitions of input A at the study's ramp, and the capacitance of A.
#[derive(Debug, Clone, PartialEq)]
pub struct SecondSimulation {
    pub fresh: InputDelay,
    pub aged: InputDelay,
    pub transition_rise_ns: f64,
    pub transition_fall_ns: f64,
    /// mean of the rising and falling edge, each the larger over the other input low and high
    pub capacitance_pf: f64,
}

const SECOND_MEASURES: [&str; 10] = [
    "fresh_rise",
    "fresh_fall",
    "aged_rise",
    "aged_fall",
    "ramp_rise",
    "ramp_fall",
    "q_rise_b0",
    "q_rise_b1",
    "q_fall_b0",
    "q_fall_b1",
];

/// The hand-written testbench behind a title line, the model library, the kit's netlist and the
/// study's ramp and load.
pub fn second_deck(testbench: &str, gate: &str, process: &str, slew_ns: f64, load_pf: f64) -> Result<String> {
    Ok(format!(
        "* {gate} second simulation of the NBTI gate study\n.lib \"{}\" {process}\n.include \"{}\"\n.param slew = {} load = {}\n{testbench}",
        config::model_library()?.display(),
        config::kit_spice()?.display(),
        spice_number(slew_ns * 1e-9),
        spice_number(load_pf * 1e-12)
    ))
}

/// The measures of a second simulation's log, printed once before its one point; the charges
/// become capacitances at the supply vdd.
pub fn read_second(log: &RunLog, input: &str, vdd: f64) -> Result<SecondSimulation> {
    let deck = log.deck.display();
    let printed = log.points(&SECOND_MEASURES)?;
    let [(_, values)] = printed.as_slice() else {
        bail!("{deck}: one point expected, {} printed\n{}", printed.len(), log.tail(20));
    };
    let ns: Vec<f64> = values[..6].iter().map(|value| value * 1e9).collect();
    for (name, value) in SECOND_MEASURES.iter().zip(&ns) {
        if !(value.is_finite() && *value > 0.0) {
            bail!("{deck}: {name} of {value} ns is not a delay or a transition");
        }
    }

    // the source delivers charge on a rising edge, so its current is negative
    let mut capacitance = [0.0; 4];
    for (index, (name, charge)) in SECOND_MEASURES[6..].iter().zip(&values[6..]).enumerate() {
        let farads = if name.starts_with("q_rise") { -charge / vdd } else { charge / vdd };
        if !(farads.is_finite() && farads > 0.0) {
            bail!("{deck}: {name} of {charge} C is not the charge of a load");
        }
        capacitance[index] = farads * 1e12;
    }
    let capacitance_pf = 0.5 * (capacitance[0].max(capacitance[1]) + capacitance[2].max(capacitance[3]));

    let delay = |rise: f64, fall: f64| InputDelay {
        pin: input.to_string(),
        rise: Edge { delay_ns: rise, transition_ns: f64::NAN },
        fall: Edge { delay_ns: fall, transition_ns: f64::NAN },
    };
    Ok(SecondSimulation {
        fresh: delay(ns[0], ns[1]),
        aged: delay(ns[2], ns[3]),
        transition_rise_ns: ns[4],
        transition_fall_ns: ns[5],
        capacitance_pf,
    })
}

pub fn second_simulation(testbench: &Path, gate: &str, corner: &Corner, slew_ns: f64, load_pf: f64, dir: &Path, input: &str) -> Result<SecondSimulation> {
    let text = std::fs::read_to_string(testbench).with_context(|| format!("cannot read testbench {}", testbench.display()))?;
    let log = runner::run_deck(dir, "second", &second_deck(&text, gate, &corner.process, slew_ns, load_pf)?)?;
    read_second(&log, input, corner.vdd).with_context(|| format!("testbench {}", testbench.display()))
}

/// One figure of the results file beside the second simulation's.
#[derive(Debug, Clone, PartialEq)]
pub struct Agreement {
    pub figure: String,
    pub printed: f64,
    pub simulated: f64,
}

impl Agreement {
    pub fn error(&self) -> f64 {
        self.printed / self.simulated - 1.0
    }

    pub fn passed(&self) -> bool {
        self.error().abs() <= SECOND_AGREEMENT
    }
}

/// The fresh and aged cell_rise, cell_fall and mean delay of a delay row, and the input ramp,
/// capacitance and load of its operating point, against a second simulation driven with that
/// ramp and load.
pub fn second_agreements(point: &PointRow, row: &DelayRow, second: &SecondSimulation) -> Vec<Agreement> {
    let ps = |ns: f64| ns * 1e3;
    let agreement = |figure: &str, printed: f64, simulated: f64| Agreement { figure: figure.to_string(), printed, simulated };
    vec![
        agreement("fresh cell_rise (ps)", row.fresh_ps.rise, ps(second.fresh.rise.delay_ns)),
        agreement("fresh cell_fall (ps)", row.fresh_ps.fall, ps(second.fresh.fall.delay_ns)),
        agreement("fresh delay (ps)", row.fresh_ps.mean, ps(second.fresh.mean_ns())),
        agreement("aged cell_rise (ps)", row.aged_ps.rise, ps(second.aged.rise.delay_ns)),
        agreement("aged cell_fall (ps)", row.aged_ps.fall, ps(second.aged.fall.delay_ns)),
        agreement("aged delay (ps)", row.aged_ps.mean, ps(second.aged.mean_ns())),
        agreement("input ramp (ps)", point.ramp_ps, ps(0.5 * (second.transition_rise_ns + second.transition_fall_ns))),
        agreement("capacitance of A (fF)", point.capacitance_ff, 1e3 * second.capacitance_pf),
        agreement("load (fF)", point.load_ff, 1e3 * LOAD_MULTIPLE * second.capacitance_pf),
    ]
}
