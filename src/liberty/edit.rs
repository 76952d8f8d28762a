use anyhow::{Result, bail};

use super::model::{Group, Item, Value};

/// The library with only the named cells, in their original order. Every other item of the
/// library is kept as it was read. A named cell that is missing, or given twice, is an error.
pub fn subset(library: &Group, cells: &[String]) -> Result<Group> {
    if library.kind != "library" {
        bail!("{} is not a library group", library.label());
    }
    if cells.is_empty() {
        bail!("no cells are named for the subset");
    }
    for (k, cell) in cells.iter().enumerate() {
        if cells[..k].contains(cell) {
            bail!("cell {cell} is named twice");
        }
        let found = library.groups("cell").filter(|group| group.name() == Some(cell.as_str())).count();
        match found {
            0 => bail!("cell {cell} is not in library {}", library.name().unwrap_or("")),
            1 => {}
            _ => bail!("library {} holds cell {cell} {found} times", library.name().unwrap_or("")),
        }
    }

    let items = library
        .items
        .iter()
        .filter(|item| match item {
            Item::Group(group) if group.kind == "cell" => group.name().is_some_and(|name| cells.iter().any(|cell| cell == name)),
            _ => true,
        })
        .cloned()
        .collect();
    Ok(Group { kind: library.kind.clone(), args: library.args.clone(), items })
}

/// First difference between two trees, named by its path, or None when kind, arguments,
/// item names and value text all agree, in order.
pub fn first_difference(left: &Group, right: &Group) -> Option<String> {
    compare_groups(left, right, &group_path("", left))
}

fn group_path(parent: &str, group: &Group) -> String {
    let args: Vec<String> = group.args.iter().map(describe_value).collect();
    let own = format!("{}({})", group.kind, args.join(", "));
    if parent.is_empty() { own } else { format!("{parent}/{own}") }
}

fn describe_value(value: &Value) -> String {
    if value.quoted { format!("\"{}\"", value.text) } else { value.text.clone() }
}

fn describe_values(values: &[Value]) -> String {
    values.iter().map(describe_value).collect::<Vec<_>>().join(", ")
}

fn compare_groups(left: &Group, right: &Group, path: &str) -> Option<String> {
    if left.kind != right.kind || left.args != right.args {
        return Some(format!("{path}: group {} against {}", left.label(), right.label()));
    }
    for (index, pair) in left.items.iter().zip(&right.items).enumerate() {
        let place = format!("{path} item {}", index + 1);
        let found = match pair {
            (Item::Group(a), Item::Group(b)) => {
                if a.kind != b.kind || a.args != b.args {
                    Some(format!("{place}: group {}({}) against {}({})", a.kind, describe_values(&a.args), b.kind, describe_values(&b.args)))
                } else {
                    compare_groups(a, b, &group_path(path, a))
                }
            }
            (Item::Simple { name: a, value: x }, Item::Simple { name: b, value: y }) => {
                (a != b || x != y).then(|| format!("{place}: {a} : {} against {b} : {}", describe_value(x), describe_value(y)))
            }
            (Item::Complex { name: a, values: x }, Item::Complex { name: b, values: y }) => (a != b || x != y)
                .then(|| format!("{place}: {a}({}) against {b}({})", describe_values(x), describe_values(y))),
            (Item::Define(x), Item::Define(y)) => {
                (x != y).then(|| format!("{place}: define({}) against define({})", describe_values(x), describe_values(y)))
            }
            (a, b) => Some(format!("{place}: {} against {}", item_kind(a), item_kind(b))),
        };
        if found.is_some() {
            return found;
        }
    }
    if left.items.len() != right.items.len() {
        return Some(format!("{path}: {} items against {}", left.items.len(), right.items.len()));
    }
    None
}

fn item_kind(item: &Item) -> String {
    match item {
        Item::Simple { name, .. } => format!("attribute {name}"),
        Item::Complex { name, .. } => format!("complex attribute {name}"),
        Item::Define(_) => "define".to_string(),
        Item::Group(group) => format!("group {}", group.kind),
    }
}

/// A library parsed, subset, written and parsed again: the subset, the written text, and the
/// first difference between the subset and the tree read back, if any.
pub struct RoundTrip {
    pub subset: Group,
    pub written: String,
    pub difference: Option<String>,
}

pub fn round_trip(text: &str, file: &str, cells: &[String]) -> Result<RoundTrip> {
    let library = super::parse_str(text, file)?;
    let subset = subset(&library, cells)?;
    let written = super::write_library(&subset);
    let again = super::parse_str(&written, &format!("{file} (written again)"))?;
    let difference = first_difference(&subset, &again);
    Ok(RoundTrip { subset, written, difference })
}
