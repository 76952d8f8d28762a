use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use super::scan;
use super::Setup;
use crate::characterise::{self, CellResult};
use crate::characterise::library;
use crate::characterise::sweep::SweepResult;
use crate::config::kit_spice;

/// Largest difference between a written shift and the hand calculation, and between a
/// source and the comment above it.
pub const SHIFT_BOUND_MV: f64 = 0.1;

/// Largest difference at which two index values of fresh and aged sweeps are the same
/// point (ns or pF), far below any grid step.
pub const GRID_MATCH: f64 = 1e-9;

const COMBINATIONAL: &str = "combinational";

// hand table

/// Hand shifts in mV by corner, cell and device.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct ShiftTable {
    pub corners: BTreeMap<String, BTreeMap<String, BTreeMap<String, f64>>>,
}

impl ShiftTable {
    pub fn shifts(&self, corner: &str, cell: &str) -> Result<&BTreeMap<String, f64>> {
        let cells = self
            .corners
            .get(corner)
            .ok_or_else(|| anyhow!("the shift table has no corner {corner}"))?;
        cells
            .get(cell)
            .ok_or_else(|| anyhow!("the shift table has no {cell} at {corner}"))
    }
}

pub fn read_shift_table(path: &Path) -> Result<ShiftTable> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read shift table {}", path.display()))?;
    parse_shift_table(&text).with_context(|| format!("in {}", path.display()))
}

pub fn parse_shift_table(text: &str) -> Result<ShiftTable> {
    let top: toml::Table = toml::from_str(text).context("garbled shift table")?;
    if let Some(key) = top.keys().find(|key| *key != "corner" && *key != "variant") {
        bail!("the shift table holds {key}, and only [[corner]] and [[variant]] entries are read");
    }
    let mut entries = Vec::new();
    for kind in ["corner", "variant"] {
        match top.get(kind) {
            Some(toml::Value::Array(list)) => entries.extend(list.iter().map(|entry| (kind, entry))),
            Some(_) => bail!("{kind} of the shift table is not a list of [[{kind}]] entries"),
            None => {}
        }
    }
    if !entries.iter().any(|(kind, _)| *kind == "corner") {
        bail!("the shift table has no [[corner]] entries");
    }

    // a study variant goes by its own name where it shares its corner name with another stress
    let mut table = ShiftTable::default();
    for (kind, entry) in entries {
        let toml::Value::Table(entry) = entry else {
            bail!("a {kind} entry of the shift table is not a table");
        };
        let Some(toml::Value::String(name)) = entry.get("name") else {
            bail!("a {kind} entry of the shift table has no name");
        };
        let mut cells = BTreeMap::new();
        for (cell, devices) in entry.iter().filter(|(key, _)| *key != "name") {
            let toml::Value::Table(devices) = devices else {
                bail!("{name}: {cell} is not a table of device shifts");
            };
            let mut shifts: BTreeMap<String, f64> = BTreeMap::new();
            for (device, value) in devices {
                let shift = match value {
                    toml::Value::Float(value) => *value,
                    toml::Value::Integer(value) => *value as f64,
                    _ => bail!("{name}: shift of {cell} {device} is not a number"),
                };
                if !shift.is_finite() || shift < 0.0 {
                    bail!("{name}: shift of {cell} {device} is {shift} mV, where 0 or more is expected");
                }
                if shifts.keys().any(|known| known.eq_ignore_ascii_case(device)) {
                    bail!("{name}: {cell} gives {device} twice");
                }
                shifts.insert(device.clone(), shift);
            }
            if shifts.is_empty() {
                bail!("{name}: {cell} gives no device");
            }
            cells.insert(cell.clone(), shifts);
        }
        if cells.is_empty() {
            bail!("{kind} {name} of the shift table gives no cell");
        }
        if table.corners.insert(name.clone(), cells).is_some() {
            bail!("the shift table gives {name} twice");
        }
    }
    Ok(table)
}

// spice text

/// A SPICE number with an optional scale factor (`42.46m`, `1e+06u`, `5meg`), and nothing after it.
pub fn spice_value(text: &str) -> Result<f64> {
    let lower = text.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let digit = |index: usize| bytes.get(index).is_some_and(u8::is_ascii_digit);

    let mut end = 0;
    if matches!(bytes.first(), Some(b'+' | b'-')) {
        end += 1;
    }
    let start = end;
    while digit(end) {
        end += 1;
    }
    let whole = end - start;
    if bytes.get(end) == Some(&b'.') {
        end += 1;
        while digit(end) {
            end += 1;
        }
    }
    if whole == 0 && end - start <= 1 {
        bail!("'{text}' is not a number");
    }
    if bytes.get(end) == Some(&b'e') {
        let mut exponent = end + 1;
        if matches!(bytes.get(exponent), Some(b'+' | b'-')) {
            exponent += 1;
        }
        if digit(exponent) {
            while digit(exponent) {
                exponent += 1;
            }
            end = exponent;
        }
    }

    let mantissa: f64 = lower[..end]
        .parse()
        .with_context(|| format!("'{text}' is not a number"))?;
    let scale = match &lower[end..] {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "mil" => 25.4e-6,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        other => bail!("'{text}' is not a number ('{other}' is not a scale factor)"),
    };
    let value = mantissa * scale;
    if !value.is_finite() {
        bail!("'{text}' is not a finite number");
    }
    Ok(value)
}

/// One logical line with its continuations, and the physical line right above it when that
/// is a comment.
struct Card {
    line: usize,
    text: String,
    comment: Option<String>,
}

fn cards(text: &str) -> Result<Vec<Card>> {
    let mut cards: Vec<Card> = Vec::new();
    let mut above: Option<String> = None;
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.starts_with('*') {
            above = Some(line.to_string());
            continue;
        }
        let comment = above.take();
        let body = strip_inline_comment(line);
        if body.is_empty() {
            continue;
        }
        if let Some(rest) = body.strip_prefix('+') {
            let card = cards
                .last_mut()
                .ok_or_else(|| anyhow!("line {}: a continuation with no line before it", index + 1))?;
            card.text.push(' ');
            card.text.push_str(rest.trim());
            continue;
        }
        cards.push(Card {
            line: index + 1,
            text: body.to_string(),
            comment,
        });
    }
    Ok(cards)
}

// ngspice ends a line at ';', and at '$' after white space
fn strip_inline_comment(line: &str) -> &str {
    let mut end = line.find(';').unwrap_or(line.len());
    for (index, _) in line.match_indices('$') {
        if index < end && line[..index].ends_with(char::is_whitespace) {
            end = index;
        }
    }
    line[..end].trim()
}

/// Words of a card, with `name = value` joined into `name=value`.
fn words(card: &Card) -> Result<Vec<String>> {
    let spaced = card.text.replace('=', " = ");
    let raw: Vec<&str> = spaced.split_whitespace().collect();
    let mut words: Vec<String> = Vec::new();
    let mut index = 0;
    while index < raw.len() {
        if raw[index] != "=" {
            words.push(raw[index].to_string());
            index += 1;
            continue;
        }
        let name = words.pop().filter(|name| !name.contains('='));
        let value = raw.get(index + 1).filter(|value| **value != "=");
        let (Some(name), Some(value)) = (name, value) else {
            bail!("line {}: garbled parameter in `{}`", card.line, card.text);
        };
        words.push(format!("{name}={value}"));
        index += 2;
    }
    Ok(words)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Nmos,
    Pmos,
}

impl Kind {
    pub fn word(self) -> &'static str {
        match self {
            Kind::Nmos => "nmos",
            Kind::Pmos => "pmos",
        }
    }

    fn of_model(model: &str) -> Option<Kind> {
        let model = model.to_ascii_lowercase();
        match (model.contains("nfet"), model.contains("pfet")) {
            (true, false) => Some(Kind::Nmos),
            (false, true) => Some(Kind::Pmos),
            _ => None,
        }
    }
}

struct Instance {
    name: String,
    line: usize,
    nodes: Vec<String>,
    model: String,
    parameters: Vec<(String, String)>,
}

struct Source {
    name: String,
    line: usize,
    plus: String,
    minus: String,
    value: Vec<String>,
    comment: Option<String>,
}

struct Block {
    ports: Vec<String>,
    instances: Vec<Instance>,
    sources: Vec<Source>,
}

fn same(a: &str, b: &str) -> bool {
    a.eq_ignore_ascii_case(b)
}

/// The one subcircuit of a netlist text, which must hold nothing else but comments.
fn read_block(text: &str, cell: &str) -> Result<Block> {
    let cards = cards(text)?;
    let mut opens = Vec::new();
    for (index, card) in cards.iter().enumerate() {
        if words(card)?[0].eq_ignore_ascii_case(".subckt") {
            opens.push(index);
        }
    }
    let open = match opens.as_slice() {
        [open] => *open,
        [] => bail!("the netlist holds no .subckt"),
        _ => bail!(
            "the netlist holds {} subcircuits, and exactly one, {cell}, is expected",
            opens.len()
        ),
    };
    let header = words(&cards[open])?;
    if header.len() < 2 || !same(&header[1], cell) {
        bail!(
            "line {}: the subcircuit is not {cell}: `{}`",
            cards[open].line,
            cards[open].text
        );
    }
    if open != 0 {
        bail!(
            "line {}: `{}` stands outside the subcircuit",
            cards[0].line,
            cards[0].text
        );
    }
    let ports = header[2..].to_vec();
    if let Some(port) = ports.iter().find(|port| port.contains('=')) {
        bail!("line {}: subcircuit parameter {port} is not read", cards[open].line);
    }

    let mut block = Block {
        ports,
        instances: Vec::new(),
        sources: Vec::new(),
    };
    let mut closed = None;
    for (index, card) in cards.iter().enumerate().skip(1) {
        let words = words(card)?;
        let first = words[0].to_ascii_lowercase();
        if first == ".ends" {
            if words.len() > 2 || words.get(1).is_some_and(|name| !same(name, cell)) {
                bail!("line {}: `{}` does not close {cell}", card.line, card.text);
            }
            closed = Some(index);
            break;
        }
        match first.chars().next() {
            Some('.') => bail!("line {}: {} inside the subcircuit is not read", card.line, words[0]),
            Some('x') => block.instances.push(instance(card, &words)?),
            Some('v') => block.sources.push(source(card, &words)?),
            _ => bail!(
                "line {}: element {} is neither a device (X) nor a gate source (V)",
                card.line,
                words[0]
            ),
        }
    }
    let Some(end) = closed else {
        bail!("subcircuit {cell} has no .ends");
    };
    if let Some(after) = cards.get(end + 1) {
        bail!("line {}: `{}` stands after .ends", after.line, after.text);
    }
    for (index, instance) in block.instances.iter().enumerate() {
        if block.instances[..index]
            .iter()
            .any(|other| same(&other.name, &instance.name))
        {
            bail!("line {}: device {} is written twice", instance.line, instance.name);
        }
    }
    for (index, source) in block.sources.iter().enumerate() {
        if block.sources[..index]
            .iter()
            .any(|other| same(&other.name, &source.name))
        {
            bail!("line {}: source {} is written twice", source.line, source.name);
        }
    }
    Ok(block)
}

fn instance(card: &Card, words: &[String]) -> Result<Instance> {
    let positional = words.iter().take_while(|word| !word.contains('=')).count();
    if let Some(stray) = words[positional..].iter().find(|word| !word.contains('=')) {
        bail!(
            "line {}: {stray} stands after the parameters of {}",
            card.line,
            words[0]
        );
    }
    if positional != 6 {
        bail!(
            "line {}: device {} has {} nodes, and drain, gate, source and body are expected",
            card.line,
            words[0],
            positional.saturating_sub(2)
        );
    }
    let parameters = words[positional..]
        .iter()
        .map(|word| {
            let (key, value) = word.split_once('=').unwrap_or((word, ""));
            (key.to_ascii_lowercase(), value.to_string())
        })
        .collect();
    Ok(Instance {
        name: words[0].clone(),
        line: card.line,
        nodes: words[1..5].to_vec(),
        model: words[5].clone(),
        parameters,
    })
}

fn source(card: &Card, words: &[String]) -> Result<Source> {
    if words.len() < 4 || words[1..3].iter().any(|node| node.contains('=')) {
        bail!("line {}: garbled source `{}`", card.line, card.text);
    }
    Ok(Source {
        name: words[0].clone(),
        line: card.line,
        plus: words[1].clone(),
        minus: words[2].clone(),
        value: words[3..].to_vec(),
        comment: card.comment.clone(),
    })
}

fn dc_volts(value: &[String]) -> Result<f64> {
    match value {
        [dc, volts] if same(dc, "dc") => spice_value(volts),
        [volts] => spice_value(volts),
        _ => bail!("`{}` is not a DC value", value.join(" ")),
    }
}

fn same_parameters(kit: &[(String, String)], written: &[(String, String)]) -> bool {
    let value = |text: &str| spice_value(text).ok();
    kit.len() == written.len()
        && kit.iter().all(|(key, kit_value)| {
            written.iter().any(|(other, written_value)| {
                other == key
                    && match (value(kit_value), value(written_value)) {
                        (Some(a), Some(b)) => (a - b).abs() <= 1e-12 * a.abs().max(b.abs()),
                        _ => same(kit_value, written_value),
                    }
            })
        })
}

fn parameter_text(parameters: &[(String, String)]) -> String {
    parameters
        .iter()
        .map(|(key, value)| format!("{key}={value}"))
        .collect::<Vec<_>>()
        .join(" ")
}

/// The shift in mV that a comment gives, which must name the device and give exactly one value in mV.
fn comment_shift(comment: &str, device: &str) -> Result<f64> {
    let words: Vec<&str> = comment.trim_start_matches('*').split_whitespace().collect();
    let bare = |word: &str| {
        word.trim_matches(|c: char| matches!(c, ':' | ',' | ';' | '(' | ')'))
            .to_string()
    };
    if !words.iter().any(|word| same(&bare(word), device)) {
        bail!("it does not name {device}");
    }
    let mut values = Vec::new();
    for (index, word) in words.iter().enumerate() {
        let word = bare(word);
        let number = if same(&word, "mv") && index > 0 {
            words[index - 1]
        } else if word.len() > 2 && same(&word[word.len() - 2..], "mv") {
            &word[..word.len() - 2]
        } else {
            continue;
        };
        if let Ok(value) = number.parse::<f64>() {
            values.push(value);
        }
    }
    match values.as_slice() {
        [value] if value.is_finite() => Ok(*value),
        [] => bail!("it gives no shift in mV"),
        _ => bail!("it gives {} values in mV", values.len()),
    }
}

// aged netlists

/// One device of the kit's subcircuit as written in an aged subcircuit.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceRow {
    pub cell: String,
    pub device: String,
    pub kind: Kind,
    /// the kit's gate net
    pub gate: String,
    /// the gate net in the aged subcircuit
    pub written_gate: Option<String>,
    pub source: Option<String>,
    pub written_mv: Option<f64>,
    pub hand_mv: Option<f64>,
    pub comment_mv: Option<f64>,
    pub problems: Vec<String>,
}

impl DeviceRow {
    pub fn passed(&self) -> bool {
        self.problems.is_empty()
    }

    pub fn difference_mv(&self) -> Option<f64> {
        Some(self.written_mv? - self.hand_mv?)
    }
}

/// Every device of the kit's subcircuit against the aged subcircuit and the hand shifts.
/// A netlist that cannot be read, or holds an element the kit's subcircuit does not
/// account for, is an error. A device that is written wrongly gives a failing row.
pub fn check_aged_subckt(
    kit_text: &str,
    aged_text: &str,
    cell: &str,
    expected_mv: &BTreeMap<String, f64>,
) -> Result<Vec<DeviceRow>> {
    let kit_subckt = scan::subcircuit(kit_text, cell)?;
    let kit = read_block(&kit_subckt.text, cell).with_context(|| format!("in the kit's {cell}"))?;
    if let Some(source) = kit.sources.first() {
        bail!("the kit's {cell} holds source {}", source.name);
    }
    if kit.instances.is_empty() {
        bail!("the kit's {cell} holds no device");
    }
    let mut kinds = Vec::new();
    for device in &kit.instances {
        kinds.push(Kind::of_model(&device.model).ok_or_else(|| {
            anyhow!(
                "the kit's {cell} {}: model {} is neither nfet nor pfet",
                device.name,
                device.model
            )
        })?);
    }

    let aged = read_block(aged_text, cell).with_context(|| format!("in the aged {cell}"))?;
    if aged.ports.len() != kit_subckt.ports.len() || aged.ports.iter().zip(&kit_subckt.ports).any(|(a, b)| !same(a, b))
    {
        bail!(
            "the aged {cell} has ports {}, and the kit's has {}",
            aged.ports.join(" "),
            kit_subckt.ports.join(" ")
        );
    }
    for name in expected_mv.keys() {
        if !kit.instances.iter().any(|device| same(&device.name, name)) {
            bail!("the hand table gives {name}, which is not a device of {cell}");
        }
    }
    for device in &aged.instances {
        if !kit
            .instances
            .iter()
            .any(|kit_device| same(&kit_device.name, &device.name))
        {
            bail!(
                "line {}: device {} is not in the kit's {cell}",
                device.line,
                device.name
            );
        }
    }

    let mut kit_nets: BTreeSet<String> = kit_subckt.ports.iter().map(|port| port.to_ascii_lowercase()).collect();
    for device in &kit.instances {
        kit_nets.extend(device.nodes.iter().map(|node| node.to_ascii_lowercase()));
    }

    let mut placed = BTreeSet::new();
    let rows = kit
        .instances
        .iter()
        .zip(kinds)
        .map(|(device, kind)| {
            let hand = expected_mv
                .iter()
                .find(|(name, _)| same(name, &device.name))
                .map(|(_, shift)| *shift);
            let mut row = DeviceRow {
                cell: cell.to_string(),
                device: device.name.clone(),
                kind,
                gate: device.nodes[1].clone(),
                written_gate: None,
                source: None,
                written_mv: None,
                hand_mv: hand,
                comment_mv: None,
                problems: Vec::new(),
            };
            judge_device(&mut row, device, &aged, &kit_nets, &mut placed);
            row
        })
        .collect();

    if let Some(stray) = aged
        .sources
        .iter()
        .enumerate()
        .find(|(index, _)| !placed.contains(index))
    {
        let source = stray.1;
        bail!(
            "line {}: source {} joins {} and {}, and is on no gate net of a device",
            source.line,
            source.name,
            source.plus,
            source.minus
        );
    }
    Ok(rows)
}

fn judge_device(
    row: &mut DeviceRow,
    kit: &Instance,
    aged: &Block,
    kit_nets: &BTreeSet<String>,
    placed: &mut BTreeSet<usize>,
) {
    let problems = &mut row.problems;
    let Some(written) = aged.instances.iter().find(|device| same(&device.name, &kit.name)) else {
        problems.push("missing from the aged subcircuit".to_string());
        return;
    };

    // terminals other than the gate, model and size
    for (terminal, index) in [("drain", 0), ("source", 2), ("body", 3)] {
        if !same(&written.nodes[index], &kit.nodes[index]) {
            problems.push(format!(
                "{terminal} is {}, the kit's is {}",
                written.nodes[index], kit.nodes[index]
            ));
        }
    }
    if !same(&written.model, &kit.model) {
        problems.push(format!("model is {}, the kit's is {}", written.model, kit.model));
    }
    if !same_parameters(&kit.parameters, &written.parameters) {
        problems.push(format!(
            "parameters are {}, the kit's are {}",
            parameter_text(&written.parameters),
            parameter_text(&kit.parameters)
        ));
    }

    let net = &written.nodes[1];
    let kit_gate = &kit.nodes[1];
    row.written_gate = Some(net.clone());
    let touching: Vec<usize> = aged
        .sources
        .iter()
        .enumerate()
        .filter(|(_, source)| same(&source.plus, net) || same(&source.minus, net))
        .map(|(index, _)| index)
        .collect();

    if row.kind == Kind::Nmos {
        if let Some(hand) = row.hand_mv {
            problems.push(format!("the hand table gives it {hand} mV, and an NMOS is not aged"));
        }
        if !same(net, kit_gate) {
            problems.push(format!("gate is on {net}, not on the kit's net {kit_gate}"));
            for index in touching {
                placed.insert(index);
                problems.push(format!("source {} sits on its gate", aged.sources[index].name));
            }
        }
        return;
    }

    if row.hand_mv.is_none() {
        problems.push("the hand table gives no shift".to_string());
    }
    if same(net, kit_gate) {
        problems.push(format!("gate is on the kit's net {kit_gate}, with no source"));
        return;
    }
    if kit_nets.contains(&net.to_ascii_lowercase()) {
        problems.push(format!(
            "gate is on {net}, a net of the kit's cell, not a net of its own"
        ));
        return;
    }
    let sharing: Vec<&str> = aged
        .instances
        .iter()
        .filter(|other| {
            other
                .nodes
                .iter()
                .enumerate()
                .any(|(index, node)| same(node, net) && !(same(&other.name, &kit.name) && index == 1))
        })
        .map(|other| other.name.as_str())
        .collect();
    if !sharing.is_empty() {
        problems.push(format!("gate net {net} is shared with {}", sharing.join(", ")));
    }
    placed.extend(touching.iter().copied());
    let source = match touching.as_slice() {
        [index] => &aged.sources[*index],
        [] => {
            problems.push(format!("no source joins gate net {net} to {kit_gate}"));
            return;
        }
        _ => {
            problems.push(format!("{} sources are on gate net {net}", touching.len()));
            return;
        }
    };
    row.source = Some(source.name.clone());

    // polarity and value
    if same(&source.plus, kit_gate) && same(&source.minus, net) {
        problems.push(format!(
            "source {} is reversed, with its positive node on the kit's net {kit_gate}, so the gate sits below the net",
            source.name
        ));
    } else if !(same(&source.plus, net) && same(&source.minus, kit_gate)) {
        problems.push(format!(
            "source {} joins {} (+) and {} (-), where {net} (+) and {kit_gate} (-) are expected",
            source.name, source.plus, source.minus
        ));
    }
    match dc_volts(&source.value) {
        Ok(volts) => row.written_mv = Some(volts * 1e3),
        Err(error) => problems.push(format!("source {}: {error:#}", source.name)),
    }
    if let Some(written_mv) = row.written_mv {
        if written_mv < 0.0 {
            problems.push(format!(
                "shift of {written_mv:.3} mV is negative, so the gate sits below the net"
            ));
        }
        if let Some(hand) = row.hand_mv {
            let difference = written_mv - hand;
            if difference.abs() > SHIFT_BOUND_MV {
                problems.push(format!(
                    "{written_mv:.3} mV written against {hand:.2} mV by hand, {difference:+.3} mV off (bound {SHIFT_BOUND_MV} mV)"
                ));
            }
        }
    }

    // comment above the source
    match &source.comment {
        None => problems.push(format!("no comment stands right above source {}", source.name)),
        Some(comment) => match comment_shift(comment, &kit.name) {
            Err(error) => problems.push(format!("comment above source {}: {error}", source.name)),
            Ok(comment_mv) => {
                row.comment_mv = Some(comment_mv);
                if let Some(written_mv) = row.written_mv
                    && (comment_mv - written_mv).abs() > SHIFT_BOUND_MV
                {
                    problems.push(format!(
                        "comment above source {} gives {comment_mv} mV, and the source {written_mv:.3} mV",
                        source.name
                    ));
                }
            }
        },
    }
}

/// A netlist that could not be checked.
#[derive(Debug, Clone, PartialEq)]
pub struct NetlistError {
    pub corner: String,
    pub cell: String,
    pub message: String,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct NetlistReport {
    pub rows: Vec<(String, DeviceRow)>,
    pub errors: Vec<NetlistError>,
}

impl NetlistReport {
    pub fn passed(&self) -> bool {
        self.errors.is_empty() && !self.rows.is_empty() && self.rows.iter().all(|(_, row)| row.passed())
    }

    /// One line per netlist that could not be checked and per failing device.
    pub fn failures(&self) -> Vec<String> {
        let mut lines: Vec<String> = self
            .errors
            .iter()
            .map(|error| format!("{} {}: {}", error.corner, error.cell, error.message))
            .collect();
        for (corner, row) in self.rows.iter().filter(|(_, row)| !row.passed()) {
            lines.push(format!(
                "{corner} {} {}: {}",
                row.cell,
                row.device,
                row.problems.join(", ")
            ));
        }
        lines
    }

    pub fn table(&self) -> String {
        let mut out = String::from(
            "| corner | cell | device | kind | gate | source | written (mV) | hand (mV) | difference (mV) | result |\n|---|---|---|---|---|---|---|---|---|---|\n",
        );
        let number = |value: Option<f64>, plus: bool| match value {
            Some(value) if plus => format!("{value:+.3}"),
            Some(value) => format!("{value:.3}"),
            None => "-".to_string(),
        };
        for (corner, row) in &self.rows {
            let gate = match &row.written_gate {
                Some(written) if !same(written, &row.gate) => format!("{written} on {}", row.gate),
                _ => row.gate.clone(),
            };
            let result = if row.passed() {
                "pass".to_string()
            } else {
                format!("fail: {}", row.problems.join(", "))
            };
            let _ = writeln!(
                out,
                "| {corner} | {} | {} | {} | {gate} | {} | {} | {} | {} | {result} |",
                row.cell,
                row.device,
                row.kind.word(),
                row.source.as_deref().unwrap_or("-"),
                number(row.written_mv, false),
                number(row.hand_mv, false),
                number(row.difference_mv(), true),
            );
        }
        for error in &self.errors {
            let _ = writeln!(
                out,
                "| {} | {} | - | - | - | - | - | - | - | fail: {} |",
                error.corner, error.cell, error.message
            );
        }
        let failed = self.failures().len();
        let verdict = if self.passed() { "pass" } else { "fail" };
        let _ = writeln!(
            out,
            "\n{} devices checked, {} netlists unreadable, {failed} failures against a bound of {SHIFT_BOUND_MV} mV ({verdict}).",
            self.rows.len(),
            self.errors.len()
        );
        out
    }
}

/// Checks netlist_dir/CORNER/CELL.sp of every corner and cell against the kit's subcircuit
/// under $PDK_ROOT and the hand shifts.
pub fn aged_netlists(netlist_dir: &Path, corners: &[String], cells: &[String], shifts: &Path) -> Result<NetlistReport> {
    let folders: Vec<(String, PathBuf)> = corners.iter().map(|corner| (corner.clone(), netlist_dir.join(corner))).collect();
    aged_netlists_in(&folders, cells, shifts)
}

/// Checks FOLDER/CELL.sp of every named folder and cell, each folder by its name in the shift table.
pub fn aged_netlists_in(folders: &[(String, PathBuf)], cells: &[String], shifts: &Path) -> Result<NetlistReport> {
    if folders.is_empty() || cells.is_empty() {
        bail!("no corner or no cell is given to check");
    }
    let table = read_shift_table(shifts)?;
    let kit_path = kit_spice()?;
    let kit_text = std::fs::read_to_string(&kit_path).with_context(|| format!("cannot read {}", kit_path.display()))?;

    let mut report = NetlistReport::default();
    for (corner, folder) in folders {
        for cell in cells {
            let path = folder.join(format!("{cell}.sp"));
            let outcome = table.shifts(corner, cell).and_then(|expected| {
                let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
                check_aged_subckt(&kit_text, &text, cell, expected).with_context(|| format!("in {}", path.display()))
            });
            match outcome {
                Ok(rows) => report.rows.extend(rows.into_iter().map(|row| (corner.clone(), row))),
                Err(error) => report.errors.push(NetlistError {
                    corner: corner.clone(),
                    cell: cell.clone(),
                    message: format!("{error:#}"),
                }),
            }
        }
    }
    Ok(report)
}

// ageing direction

/// One kit grid point: the slowest side state's delays, fresh and aged, and their relative changes.
#[derive(Debug, Clone, PartialEq)]
pub struct DirectionRow {
    pub slew_ns: f64,
    /// the external load, which is the load index less the output's own capacitance
    pub load_pf: f64,
    pub fresh_rise_ns: f64,
    pub aged_rise_ns: f64,
    pub fresh_fall_ns: f64,
    pub aged_fall_ns: f64,
    pub rise_change: f64,
    pub fall_change: f64,
}

impl DirectionRow {
    pub fn margin(&self) -> f64 {
        self.rise_change - self.fall_change
    }

    pub fn passed(&self) -> bool {
        self.rise_change > 0.0 && self.rise_change > self.fall_change
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct DirectionSummary {
    pub points: usize,
    pub failed: usize,
    pub smallest_rise_change: f64,
    pub smallest_rise_at: usize,
    pub median_rise_change: f64,
    pub median_fall_change: f64,
    pub worst_margin: f64,
    pub worst_margin_at: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct DirectionReport {
    pub cell: String,
    pub related_pin: String,
    pub fresh_corner: String,
    pub aged_corner: String,
    pub rows: Vec<DirectionRow>,
}

impl DirectionReport {
    pub fn passed(&self) -> bool {
        !self.rows.is_empty() && self.rows.iter().all(DirectionRow::passed)
    }

    pub fn summary(&self) -> Option<DirectionSummary> {
        let first = self.rows.first()?;
        let mut smallest = (0, first.rise_change);
        let mut worst = (0, first.margin());
        for (index, row) in self.rows.iter().enumerate() {
            if row.rise_change < smallest.1 {
                smallest = (index, row.rise_change);
            }
            if row.margin() < worst.1 {
                worst = (index, row.margin());
            }
        }
        Some(DirectionSummary {
            points: self.rows.len(),
            failed: self.rows.iter().filter(|row| !row.passed()).count(),
            smallest_rise_change: smallest.1,
            smallest_rise_at: smallest.0,
            median_rise_change: median(self.rows.iter().map(|row| row.rise_change)),
            median_fall_change: median(self.rows.iter().map(|row| row.fall_change)),
            worst_margin: worst.1,
            worst_margin_at: worst.0,
        })
    }

    pub fn line(&self) -> String {
        let verdict = if self.passed() { "pass" } else { "fail" };
        let Some(summary) = self.summary() else {
            return format!(
                "{} {} at {}: no grid point ({verdict})",
                self.cell, self.related_pin, self.aged_corner
            );
        };
        let at = |index: usize| format!("{:.4} ns, {:.5} pF", self.rows[index].slew_ns, self.rows[index].load_pf);
        format!(
            "{} {} at {} against {}: {} points, {} failing, smallest rise change {:+.2}% at {}, median rise change {:+.2}%, median fall change {:+.2}%, worst margin {:+.2}% at {} ({verdict})",
            self.cell,
            self.related_pin,
            self.aged_corner,
            self.fresh_corner,
            summary.points,
            summary.failed,
            summary.smallest_rise_change * 100.0,
            at(summary.smallest_rise_at),
            summary.median_rise_change * 100.0,
            summary.median_fall_change * 100.0,
            summary.worst_margin * 100.0,
            at(summary.worst_margin_at)
        )
    }

    pub fn table(&self) -> String {
        let mut out = String::from(
            "| slew (ns) | external load (pF) | fresh rise (ns) | aged rise (ns) | rise change (%) | fresh fall (ns) | aged fall (ns) | fall change (%) | margin (%) | result |\n|---|---|---|---|---|---|---|---|---|---|\n",
        );
        for row in &self.rows {
            let _ = writeln!(
                out,
                "| {:.4} | {:.5} | {:.5} | {:.5} | {:+.2} | {:.5} | {:.5} | {:+.2} | {:+.2} | {} |",
                row.slew_ns,
                row.load_pf,
                row.fresh_rise_ns,
                row.aged_rise_ns,
                row.rise_change * 100.0,
                row.fresh_fall_ns,
                row.aged_fall_ns,
                row.fall_change * 100.0,
                row.margin() * 100.0,
                if row.passed() { "pass" } else { "fail" }
            );
        }
        let _ = writeln!(out, "\n{}.", self.line());
        out
    }
}

fn median(values: impl Iterator<Item = f64>) -> f64 {
    let mut sorted: Vec<f64> = values.collect();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    match sorted.len() {
        0 => f64::NAN,
        count if count % 2 == 1 => sorted[middle],
        _ => 0.5 * (sorted[middle - 1] + sorted[middle]),
    }
}

/// Rising and falling delay of `related_pin` to the output, aged against fresh, at every
/// kit grid point. Points are matched by slew and external load, because the load index of
/// a three-state output includes its own capacitance, which ageing may move.
pub fn ageing_direction(fresh: &CellResult, aged: &CellResult, related_pin: &str) -> Result<DirectionReport> {
    if fresh.cell != aged.cell {
        bail!(
            "the fresh results are of {} and the aged results of {}",
            fresh.cell,
            aged.cell
        );
    }
    if fresh.corner.contains("_nbti") {
        bail!("the fresh results are of aged corner {}", fresh.corner);
    }
    let base = aged.corner.split("_nbti").next().unwrap_or_default();
    if !aged.corner.contains("_nbti") || base != fresh.corner {
        bail!(
            "the aged results are of corner {}, which is not an aged corner of {}",
            aged.corner,
            fresh.corner
        );
    }

    let sweeps = [
        (fresh, combinational(fresh, related_pin, true)?),
        (aged, combinational(aged, related_pin, true)?),
        (fresh, combinational(fresh, related_pin, false)?),
        (aged, combinational(aged, related_pin, false)?),
    ];
    let mut axes = Vec::new();
    for (result, sweep) in &sweeps {
        axes.push(Axes::of(result, sweep)?);
    }
    for ((result, sweep), axis) in sweeps.iter().zip(&axes).skip(1) {
        if !axis.matches(&axes[0]) {
            bail!(
                "{} {} at {}: the grid is not that of the fresh rising sweep",
                result.cell,
                edge_name(sweep),
                result.corner
            );
        }
    }

    let mut tables = Vec::new();
    for (result, sweep) in &sweeps {
        tables.push(slowest_delay(result, sweep)?);
    }
    let grid = &axes[0];
    let mut rows = Vec::new();
    for (a, slew) in grid.slews.iter().enumerate() {
        for (b, load) in grid.loads.iter().enumerate() {
            let [fresh_rise_ns, aged_rise_ns, fresh_fall_ns, aged_fall_ns] =
                [0, 1, 2, 3].map(|sweep| tables[sweep][axes[sweep].slew_positions[a]][axes[sweep].load_positions[b]]);
            let row = DirectionRow {
                slew_ns: *slew,
                load_pf: *load,
                fresh_rise_ns,
                aged_rise_ns,
                fresh_fall_ns,
                aged_fall_ns,
                rise_change: (aged_rise_ns - fresh_rise_ns) / fresh_rise_ns.abs(),
                fall_change: (aged_fall_ns - fresh_fall_ns) / fresh_fall_ns.abs(),
            };
            if !row.rise_change.is_finite() || !row.fall_change.is_finite() {
                bail!(
                    "{} {related_pin} at {:.4} ns, {:.5} pF: the change of delay is not a finite number ({row:?})",
                    fresh.cell,
                    slew,
                    load
                );
            }
            rows.push(row);
        }
    }
    Ok(DirectionReport {
        cell: fresh.cell.clone(),
        related_pin: related_pin.to_string(),
        fresh_corner: fresh.corner.clone(),
        aged_corner: aged.corner.clone(),
        rows,
    })
}

fn edge_name(sweep: &SweepResult) -> String {
    let edge = if sweep.output_rises { "rise" } else { "fall" };
    format!("{} to {} {edge}", sweep.related_pin, sweep.output)
}

fn combinational<'a>(result: &'a CellResult, related_pin: &str, output_rises: bool) -> Result<&'a SweepResult> {
    let found: Vec<&SweepResult> = result
        .sweeps
        .iter()
        .filter(|sweep| {
            sweep.related_pin == related_pin && sweep.timing_type == COMBINATIONAL && sweep.output_rises == output_rises
        })
        .collect();
    let edge = if output_rises { "rising" } else { "falling" };
    match found.as_slice() {
        [sweep] => Ok(sweep),
        [] => bail!(
            "{} at {} has no combinational sweep from {related_pin} with the output {edge}",
            result.cell,
            result.corner
        ),
        _ => bail!(
            "{} at {} has {} combinational sweeps from {related_pin} with the output {edge}",
            result.cell,
            result.corner,
            found.len()
        ),
    }
}

/// Kit grid of a sweep, loads taken as external loads, and the grid's places in the sweep's own
/// lattice, which each sweep splits where its own values bend.
struct Axes {
    slews: Vec<f64>,
    loads: Vec<f64>,
    slew_positions: Vec<usize>,
    load_positions: Vec<usize>,
}

impl Axes {
    fn of(result: &CellResult, sweep: &SweepResult) -> Result<Axes> {
        let place = || format!("{} {} at {}", result.cell, edge_name(sweep), result.corner);
        let offset = sweep.load_offset_pf;
        if !offset.is_finite() {
            bail!("{}: the output's own capacitance is {offset} pF", place());
        }
        for (name, axis) in [
            ("slew grid", &sweep.grid_1),
            ("load grid", &sweep.grid_2),
            ("slew lattice", &sweep.lattice_1),
            ("load lattice", &sweep.lattice_2),
        ] {
            if axis.len() < 2 || axis.iter().any(|value| !value.is_finite()) {
                bail!("{}: the {name} is not two or more finite numbers: {axis:?}", place());
            }
        }
        let positions = |grid: &[f64], lattice: &[f64]| -> Result<Vec<usize>> {
            grid.iter()
                .map(|value| {
                    lattice
                        .iter()
                        .position(|point| point == value)
                        .ok_or_else(|| anyhow!("{}: grid point {value} is not on the lattice", place()))
                })
                .collect()
        };
        Ok(Axes {
            slews: sweep.grid_1.clone(),
            loads: sweep.grid_2.iter().map(|load| load - offset).collect(),
            slew_positions: positions(&sweep.grid_1, &sweep.lattice_1)?,
            load_positions: positions(&sweep.grid_2, &sweep.lattice_2)?,
        })
    }

    fn matches(&self, other: &Axes) -> bool {
        let close =
            |a: &[f64], b: &[f64]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() <= GRID_MATCH);
        close(&self.slews, &other.slews) && close(&self.loads, &other.loads)
    }
}

/// The slowest side state's delay at every lattice point of a sweep.
fn slowest_delay(result: &CellResult, sweep: &SweepResult) -> Result<Vec<Vec<f64>>> {
    let place = || format!("{} {} at {}", result.cell, edge_name(sweep), result.corner);
    let (rows, columns) = (sweep.lattice_1.len(), sweep.lattice_2.len());
    let shaped = |values: &Vec<Vec<f64>>| values.len() == rows && values.iter().all(|row| row.len() == columns);
    for state in &sweep.states {
        if !shaped(&state.delay) || !shaped(&state.transition) {
            bail!("{}: a side state's values are not {rows} by {columns}", place());
        }
    }
    let values: Vec<_> = sweep
        .states
        .iter()
        .map(|state| (state.delay.clone(), state.transition.clone()))
        .collect();
    let (delay, _) = library::slowest(&values).with_context(place)?;
    Ok(delay)
}

#[derive(clap::Args, Debug)]
pub struct NetlistArgs {
    /// aged corner whose subcircuits are read from BUILD/netlist/CORNER/; may be given once per corner
    #[arg(long = "corner", required_unless_present = "study")]
    pub corners: Vec<String>,
    /// study configuration instead of corners: its gates are read from BUILD/study/nbti_gates/VARIANT/netlist/CORNER/, each variant by its name in the shift table
    #[arg(long, conflicts_with_all = ["corners", "cells"])]
    pub study: Option<PathBuf>,
    /// hand calculation of every shift, by corner, cell and device
    #[arg(long, default_value = "tests/cases/aged/shifts.toml")]
    pub shifts: PathBuf,
    /// cells whose subcircuits are read, by full name; default: every configured cell at the first corner
    #[arg(long, value_delimiter = ',')]
    pub cells: Vec<String>,
    #[command(flatten)]
    pub setup: Setup,
}

pub fn run_netlists(args: NetlistArgs) -> Result<()> {
    let report = match &args.study {
        Some(study) => {
            let study = crate::study::nbti_gates::StudyConfig::load(study)?;
            let root = crate::study::nbti_gates::study_dir(&args.setup.build);
            let folders: Vec<(String, PathBuf)> = study
                .variants
                .iter()
                .map(|variant| (variant.name.clone(), root.join(&variant.name).join("netlist").join(&variant.corner.name)))
                .collect();
            aged_netlists_in(&folders, &study.gates, &args.shifts)?
        }
        None => {
            let config = args.setup.load()?;
            let first = args.corners.first().context("no corner is given")?;
            let cells = config.chosen_cells(first, &args.cells)?;
            for corner in &args.corners {
                if !config.corner(corner)?.is_aged() {
                    bail!("corner {corner} is not aged");
                }
            }
            aged_netlists(&args.setup.build.join("netlist"), &args.corners, &cells, &args.shifts)?
        }
    };
    println!("{}", report.table());
    if !report.passed() {
        for failure in report.failures() {
            println!("{failure}");
        }
        bail!("aged netlists miss the hand calculation of {}", args.shifts.display());
    }
    Ok(())
}

/// A cell and the input whose arc to the output is judged, given as CELL or CELL:PIN.
#[derive(Clone, Debug, PartialEq)]
pub struct CellPin {
    pub cell: String,
    pub pin: String,
}

impl std::str::FromStr for CellPin {
    type Err = anyhow::Error;

    fn from_str(text: &str) -> Result<CellPin> {
        let (cell, pin) = text.split_once(':').unwrap_or((text, "A"));
        let plain = |word: &str| !word.is_empty() && word.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if !plain(cell) || !plain(pin) {
            bail!("'{text}' is not CELL or CELL:PIN");
        }
        Ok(CellPin { cell: cell.to_string(), pin: pin.to_string() })
    }
}

/// One cell of a direction run: its comparison, or the reason it could not be judged.
#[derive(Debug, Clone, PartialEq)]
pub struct DirectionCell {
    pub cell: CellPin,
    /// where each result was read from, with the run that wrote it
    pub results: Vec<(PathBuf, String)>,
    pub outcome: std::result::Result<DirectionReport, String>,
}

impl DirectionCell {
    pub fn passed(&self) -> bool {
        matches!(&self.outcome, Ok(report) if report.passed())
    }

    fn failure(&self) -> Option<String> {
        let CellPin { cell, pin } = &self.cell;
        match &self.outcome {
            Ok(report) if report.passed() => None,
            Ok(report) => {
                let failed = report.rows.iter().filter(|row| !row.passed()).count();
                Some(format!("{cell} {pin} ({failed} of {} points fail)", report.rows.len()))
            }
            Err(reason) => Some(format!("{cell} {pin} (not judged: {reason})")),
        }
    }
}

/// Every given cell at one aged corner against its base corner.
#[derive(Debug, Clone, PartialEq)]
pub struct DirectionRun {
    pub corner: String,
    pub fresh_corner: String,
    pub cells: Vec<DirectionCell>,
}

impl DirectionRun {
    pub fn passed(&self) -> bool {
        !self.cells.is_empty() && self.cells.iter().all(DirectionCell::passed)
    }

    pub fn verdict(&self) -> String {
        let failures: Vec<String> = self.cells.iter().filter_map(DirectionCell::failure).collect();
        if self.cells.is_empty() {
            "Verdict: fail, no cell was given.".to_string()
        } else if failures.is_empty() {
            format!("Verdict: pass, every grid point of {} cells passes.", self.cells.len())
        } else {
            format!("Verdict: fail, {}.", failures.join(", "))
        }
    }

    pub fn render(&self) -> String {
        let mut runs: Vec<&str> = Vec::new();
        for (_, run) in self.cells.iter().flat_map(|cell| &cell.results) {
            if !runs.contains(&run.as_str()) {
                runs.push(run);
            }
        }
        let runs = match runs.as_slice() {
            [] => "no results, since none could be read".to_string(),
            [run] => format!("the results of run {run}"),
            _ => format!("the results of runs {}", runs.join(", ")),
        };

        let mut out = String::new();
        let _ = writeln!(out, "# Ageing direction at {} against {}
", self.corner, self.fresh_corner);
        let _ = writeln!(
            out,
            "Generated by `scaledlib check ageing-direction` (scaledlib {}) from {runs}; do not edit. \
             Each cell's delay from its pin to the output, of the slowest side state, is compared aged against fresh at every kit grid point, \
             matched by slew and external load. A point passes when the rising delay grows and grows more than the falling one.\n",
            env!("CARGO_PKG_VERSION")
        );
        for cell in &self.cells {
            let _ = writeln!(out, "## {} {}\n", cell.cell.cell, cell.cell.pin);
            if !cell.results.is_empty() {
                let read: Vec<String> = cell.results.iter().map(|(path, run)| format!("{} (run {run})", path.display())).collect();
                let _ = writeln!(out, "Results: {}.\n", read.join(", "));
            }
            match &cell.outcome {
                Ok(report) => {
                    let _ = writeln!(out, "{}", report.table());
                }
                Err(reason) => {
                    let _ = writeln!(out, "Not judged, so the cell fails: {reason}\n");
                }
            }
        }
        out.push_str(&self.verdict());
        out.push('\n');
        out
    }
}

/// Reads the fresh and aged results of every cell from `build` and compares them. A cell whose
/// results cannot be read or compared stays in the run as not judged.
pub fn direction_run(build: &Path, corner: &str, fresh_corner: &str, cells: &[CellPin]) -> DirectionRun {
    let judge = |given: &CellPin| {
        let mut results = Vec::new();
        let outcome = (|| -> Result<DirectionReport> {
            let fresh = characterise::load(build, fresh_corner, &given.cell)?;
            results.push((characterise::results_path(build, fresh_corner, &given.cell), fresh.run.clone()));
            let aged = characterise::load(build, corner, &given.cell)?;
            results.push((characterise::results_path(build, corner, &given.cell), aged.run.clone()));
            ageing_direction(&fresh, &aged, &given.pin)
        })();
        DirectionCell {
            cell: given.clone(),
            results,
            outcome: outcome.map_err(|error| format!("{error:#}")),
        }
    };
    DirectionRun {
        corner: corner.to_string(),
        fresh_corner: fresh_corner.to_string(),
        cells: cells.iter().map(judge).collect(),
    }
}

#[derive(clap::Args, Debug)]
pub struct DirectionArgs {
    /// aged corner, compared with the results of its base corner
    #[arg(long)]
    pub corner: String,
    /// cell by full name, with the related pin of the combinational arc after a colon (A when left out); may be given once per cell
    #[arg(long = "cell", required = true, value_name = "CELL[:PIN]")]
    pub cells: Vec<CellPin>,
    /// file that the report of the corner is written to, whether the cells pass or fail
    #[arg(long)]
    pub report: Option<PathBuf>,
    #[command(flatten)]
    pub setup: Setup,
}

pub fn run_direction(args: DirectionArgs) -> Result<()> {
    super::reports::clear(args.report.as_deref())?;
    let config = args.setup.load()?;
    let aged_corner = config.corner(&args.corner)?;
    if !aged_corner.is_aged() {
        bail!("corner {} is not aged", args.corner);
    }
    let names: Vec<String> = args.cells.iter().map(|given| given.cell.clone()).collect();
    config.chosen_cells(&args.corner, &names)?;
    for (index, given) in args.cells.iter().enumerate() {
        if args.cells[..index].contains(given) {
            bail!("{} {} is given twice", given.cell, given.pin);
        }
    }

    let run = direction_run(&args.setup.build, &args.corner, aged_corner.kit_corner(), &args.cells);
    let text = run.render();
    print!("{text}");
    if let Some(path) = &args.report {
        crate::output::write_atomic(path, &text)?;
        println!("wrote {}", path.display());
    }
    if !run.passed() {
        bail!("ageing direction at {}: {}", args.corner, run.verdict());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_with_scale_factors() {
        for (text, value) in [
            ("42.46m", 0.04246),
            ("0.042460", 0.04246),
            ("1e+06u", 1.0),
            ("150000U", 0.15),
            ("5meg", 5e6),
            ("-2.5e-3", -0.0025),
            (".5", 0.5),
            ("3.", 3.0),
        ] {
            let parsed = spice_value(text).unwrap();
            assert!((parsed - value).abs() <= value.abs() * 1e-12, "{text}: {parsed}");
        }
    }

    #[test]
    fn garbled_numbers_fail() {
        for text in [
            "", "m", "1x", "42.46mV", "1e", ".", "1..2", "--1", "1e+u", "0.04 ", "nan", "inf",
        ] {
            assert!(spice_value(text).is_err(), "{text}");
        }
    }

    #[test]
    fn inline_comments_and_equals() {
        let text = "* top\n.subckt c A Y ; ports\nX0 Y A VPWR VPB pfet w = 1 l= 2 $ sizes\n+ m=1\n.ends\n";
        let read = cards(text).unwrap();
        assert_eq!(read.len(), 3);
        assert_eq!(
            words(&read[1]).unwrap(),
            ["X0", "Y", "A", "VPWR", "VPB", "pfet", "w=1", "l=2", "m=1"]
        );
        assert_eq!(read[0].comment.as_deref(), Some("* top"));
        assert!(cards("+ a\n").is_err());
        let garbled = Card {
            line: 1,
            text: "X0 a = = b".to_string(),
            comment: None,
        };
        assert!(words(&garbled).is_err());
    }

    #[test]
    fn comment_values() {
        assert_eq!(comment_shift("* X0 pfet gate A: 42.46 mV", "X0").unwrap(), 42.46);
        assert_eq!(comment_shift("* x0: 42.46mV", "X0").unwrap(), 42.46);
        assert!(comment_shift("* X1: 42.46 mV", "X0").is_err());
        assert!(comment_shift("* X0: 42.46 V", "X0").is_err());
        assert!(comment_shift("* X0: 42.46 mV, was 40 mV", "X0").is_err());
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median([3.0, 1.0, 2.0].into_iter()), 2.0);
        assert_eq!(median([4.0, 1.0, 3.0, 2.0].into_iter()), 2.5);
        assert!(median(std::iter::empty()).is_nan());
    }
}
