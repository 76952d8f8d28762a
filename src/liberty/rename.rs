use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::expr::{Dialect, Expression};
use super::model::{Group, Item, Value};

// attributes holding a Liberty boolean expression
const EXPRESSIONS: [&str; 18] = [
    "function",
    "three_state",
    "x_function",
    "state_function",
    "when",
    "when_start",
    "when_end",
    "next_state",
    "clocked_on",
    "clocked_on_also",
    "clear",
    "preset",
    "data_in",
    "enable",
    "enable_also",
    "power_down_function",
    "switch_function",
    "pg_function",
];

// attributes holding a condition in Verilog operators
const SDF_CONDITIONS: [&str; 3] = ["sdf_cond", "sdf_cond_start", "sdf_cond_end"];

// attributes holding names separated by blanks
const NAME_LISTS: [&str; 5] = ["related_pin", "related_bus_pins", "related_output_pin", "input_map", "internal_node"];

// groups whose first two arguments name internal nodes
const STORAGE: [&str; 4] = ["ff", "latch", "ff_bank", "latch_bank"];

/// A library with one pin of one cell renamed, and how many values of each kind were rewritten.
#[derive(Debug, Clone)]
pub struct Rename {
    pub library: Group,
    pub rewritten: BTreeMap<String, usize>,
}

impl Rename {
    pub fn count(&self, kind: &str) -> usize {
        self.rewritten.get(kind).copied().unwrap_or(0)
    }

    pub fn summary(&self) -> String {
        let mut out = String::from("| rewritten | count |\n|---|---|\n");
        for (kind, count) in &self.rewritten {
            out.push_str(&format!("| {kind} | {count} |\n"));
        }
        out
    }
}

/// The library with pin `from` of `cell` renamed to `to`, and every reference to it in that cell
/// rewritten. Nothing outside the cell changes.
pub fn rename_pin(library: &Group, cell: &str, from: &str, to: &str) -> Result<Group> {
    Ok(rename_pin_counted(library, cell, from, to)?.library)
}

pub fn rename_pin_counted(library: &Group, cell: &str, from: &str, to: &str) -> Result<Rename> {
    if library.kind != "library" {
        bail!("{} is not a library group", library.label());
    }
    let library_name = library.name().unwrap_or("");
    let positions: Vec<usize> = library
        .items
        .iter()
        .enumerate()
        .filter(|(_, item)| matches!(item, Item::Group(group) if group.kind == "cell" && group.name() == Some(cell)))
        .map(|(position, _)| position)
        .collect();
    let position = match positions[..] {
        [] => bail!("cell {cell} is not in library {library_name}, so pin {from} is not renamed to {to}"),
        [position] => position,
        _ => bail!("library {library_name} holds cell {cell} {} times, so pin {from} is not renamed to {to}", positions.len()),
    };
    let Item::Group(original) = &library.items[position] else { unreachable!() };

    let (renamed, rewritten) = rename_cell_pin(original, from, to)?;
    let mut library = library.clone();
    library.items[position] = Item::Group(renamed);
    Ok(Rename { library, rewritten })
}

/// One cell with pin `from` renamed to `to`, and the count of rewritten values by kind.
pub fn rename_cell_pin(cell: &Group, from: &str, to: &str) -> Result<(Group, BTreeMap<String, usize>)> {
    let cell_name = cell.name().unwrap_or("");
    let refuse = |reason: String| -> anyhow::Error { anyhow::anyhow!("cell {cell_name}: pin {from} is not renamed to {to}: {reason}") };

    if !is_plain_name(to) {
        return Err(refuse(format!("'{to}' is not a plain pin name (a letter or _, then letters, digits and _)")));
    }
    if from == to {
        return Err(refuse("the two names are the same".to_string()));
    }

    let names = Names::of(cell);
    if !names.pins.iter().any(|pin| pin == from) {
        let reason = match names.kind_of(from) {
            Some("bus bit") => format!("{from} is a bit of a bus, and bus bits are not renamed"),
            Some(kind) => format!("{from} is a {kind}, not a pin"),
            None => format!("the cell has no pin {from}"),
        };
        return Err(refuse(reason));
    }
    if let Some(kind) = names.kind_of(to) {
        return Err(refuse(format!("the cell already has a {kind} named {to}")));
    }
    if let Some(place) = find_word(cell, to) {
        return Err(refuse(format!("{to} is already named by {place}")));
    }

    let mut renamed = cell.clone();
    let mut rewrite = Rewrite { from, to, rewritten: BTreeMap::new() };
    rewrite.group(&mut renamed, "").map_err(|error| refuse(format!("{error:#}")))?;

    if let Some(place) = find_word(&renamed, from) {
        return Err(refuse(format!("{place} still names {from} after the rewrite")));
    }
    Ok((renamed, rewrite.rewritten))
}

fn is_plain_name(text: &str) -> bool {
    let bytes = text.as_bytes();
    bytes.first().is_some_and(|c| c.is_ascii_alphabetic() || *c == b'_') && bytes.iter().all(|c| c.is_ascii_alphanumeric() || *c == b'_')
}

// names declared by the cell, by kind
#[derive(Default)]
struct Names {
    pins: Vec<String>,
    declared: Vec<(String, &'static str)>,
}

impl Names {
    fn of(cell: &Group) -> Names {
        let mut names = Names::default();
        for item in &cell.items {
            let Item::Group(group) = item else { continue };
            let arguments = group.args.iter().map(|value| value.text.clone());
            match group.kind.as_str() {
                "pin" => names.pins.extend(arguments),
                "pg_pin" => names.declare(arguments, "pg_pin"),
                "bus" | "bundle" => {
                    let kind = if group.kind == "bus" { "bus" } else { "bundle" };
                    names.declare(arguments, kind);
                    for pin in group.groups("pin") {
                        let member = pin.args.iter().map(|value| value.text.clone());
                        if kind == "bus" {
                            names.declare(member, "bus bit");
                        } else {
                            names.pins.extend(member);
                        }
                    }
                }
                "statetable" => {
                    let nodes = group.args.get(1).map(|value| words(&value.text).map(str::to_string).collect::<Vec<_>>()).unwrap_or_default();
                    names.declare(nodes.into_iter(), "statetable internal node");
                }
                kind if STORAGE.contains(&kind) => names.declare(group.args.iter().take(2).map(|value| value.text.clone()), "storage internal node"),
                _ => {}
            }
        }
        names
    }

    fn declare(&mut self, names: impl Iterator<Item = String>, kind: &'static str) {
        self.declared.extend(names.map(|name| (name, kind)));
    }

    fn kind_of(&self, name: &str) -> Option<&'static str> {
        if self.pins.iter().any(|pin| pin == name) {
            return Some("pin");
        }
        self.declared.iter().find(|(declared, _)| declared == name).map(|(_, kind)| *kind)
    }
}

fn words(text: &str) -> impl Iterator<Item = &str> {
    text.split(|c: char| !(c.is_ascii_alphanumeric() || matches!(c, '_' | '[' | ']'))).filter(|word| !word.is_empty())
}

// a word that is the name, or a bit or range of it (A, A[1])
fn names_word(word: &str, name: &str) -> bool {
    word == name || word.strip_prefix(name).is_some_and(|rest| rest.starts_with('['))
}

/// The first place in the cell whose text holds `name` as a word: an attribute's value, or a
/// group's argument other than the cell's own name.
fn find_word(cell: &Group, name: &str) -> Option<String> {
    fn search(group: &Group, path: &str, name: &str, top: bool) -> Option<String> {
        let here = if path.is_empty() { group.label() } else { format!("{path}/{}", group.label()) };
        if !top && group.args.iter().any(|value| words(&value.text).any(|word| names_word(word, name))) {
            return Some(format!("group {here}"));
        }
        for item in &group.items {
            let (attribute, values) = match item {
                Item::Simple { name, value } => (name, std::slice::from_ref(value)),
                Item::Complex { name, values } => (name, values.as_slice()),
                Item::Define(_) => continue,
                Item::Group(inner) => match search(inner, &here, name, false) {
                    Some(found) => return Some(found),
                    None => continue,
                },
            };
            if let Some(value) = values.iter().find(|value| words(&value.text).any(|word| names_word(word, name))) {
                return Some(format!("{attribute} \"{}\" in {here}", value.text));
            }
        }
        None
    }
    search(cell, "", name, true)
}

struct Rewrite<'a> {
    from: &'a str,
    to: &'a str,
    rewritten: BTreeMap<String, usize>,
}

impl Rewrite<'_> {
    fn count(&mut self, kind: &str, found: usize) {
        if found > 0 {
            *self.rewritten.entry(kind.to_string()).or_default() += 1;
        }
    }

    fn group(&mut self, group: &mut Group, path: &str) -> Result<()> {
        let here = if path.is_empty() { group.label() } else { format!("{path}/{}", group.label()) };
        let kind = group.kind.clone();
        match kind.as_str() {
            "pin" => {
                let found = group.args.iter_mut().map(|value| self.replace_whole(value)).sum();
                self.count("pin", found);
            }
            "statetable" => {
                let found = group.args.iter_mut().take(2).map(|value| self.replace_words(value)).sum();
                self.count("statetable", found);
            }
            kind if STORAGE.contains(&kind) => {
                let found = group.args.iter_mut().take(2).map(|value| self.replace_whole(value)).sum();
                self.count(kind, found);
            }
            _ => {}
        }

        for item in &mut group.items {
            match item {
                Item::Simple { name, value } => {
                    let found = if EXPRESSIONS.contains(&name.as_str()) {
                        self.replace_in_expression(value, Dialect::Liberty)
                    } else if SDF_CONDITIONS.contains(&name.as_str()) {
                        self.replace_in_expression(value, Dialect::Verilog)
                    } else if NAME_LISTS.contains(&name.as_str()) {
                        Ok(self.replace_words(value))
                    } else {
                        Ok(0)
                    };
                    let found = found.with_context(|| format!("{name} in {here}"))?;
                    self.count(name, found);
                }
                Item::Complex { name, values } if name == "members" => {
                    let found = values.iter_mut().map(|value| self.replace_whole(value)).sum();
                    self.count("members", found);
                }
                Item::Group(inner) => self.group(inner, &here)?,
                _ => {}
            }
        }
        Ok(())
    }

    fn replace_whole(&self, value: &mut Value) -> usize {
        if value.text == self.from {
            value.text = self.to.to_string();
            1
        } else {
            0
        }
    }

    // names separated by blanks, each compared whole; the blanks are kept as they were
    fn replace_words(&self, value: &mut Value) -> usize {
        let mut found = 0;
        let mut out = String::with_capacity(value.text.len());
        for piece in value.text.split_inclusive(char::is_whitespace) {
            let word = piece.trim_end_matches(char::is_whitespace);
            if word == self.from {
                out.push_str(self.to);
                out.push_str(&piece[word.len()..]);
                found += 1;
            } else {
                out.push_str(piece);
            }
        }
        if found > 0 {
            value.text = out;
        }
        found
    }

    // parsed whenever met, so a garbled expression fails even when it does not name the pin
    fn replace_in_expression(&self, value: &mut Value, dialect: Dialect) -> Result<usize> {
        let mut expression = Expression::parse(&value.text, dialect)?;
        let found = expression.rename(self.from, self.to);
        if found > 0 {
            value.text = expression.to_string();
        }
        Ok(found)
    }
}
