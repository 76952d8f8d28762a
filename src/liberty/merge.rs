use std::collections::HashSet;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::model::{Group, Item, Value};

/// One library of a merge: the parsed tree, its file name for messages, and the suffix that
/// renames its cells, if any.
pub struct MergeInput {
    pub library: Group,
    pub file: String,
    pub suffix: Option<String>,
}

/// Library attributes that every input must state alike, units first.
pub const UNIT_ATTRIBUTES: [&str; 6] =
    ["time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit", "capacitive_load_unit"];

pub const CONVENTION_ATTRIBUTES: [&str; 12] = [
    "nom_process",
    "nom_voltage",
    "nom_temperature",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
];

/// The cells of every input in one library, in input order, under the first input's header.
/// Cells of an input with a suffix are renamed CELL_SUFFIX and marked dont_use. Defines of every
/// input and the templates that carried cells use are added once each. The library keeps the
/// first input's name; the caller names it after its file.
pub fn merge(inputs: &[MergeInput]) -> Result<Group> {
    if inputs.len() < 2 {
        bail!("a merge needs at least two libraries, and {} was given", inputs.len());
    }
    for input in inputs {
        if input.library.kind != "library" {
            bail!("{} holds {}, not a library group", input.file, input.library.label());
        }
        if let Some(suffix) = &input.suffix {
            check_suffix(suffix, &input.file)?;
        }
    }
    for (k, input) in inputs.iter().enumerate() {
        if let Some(suffix) = &input.suffix
            && let Some(other) = inputs[..k].iter().find(|other| other.suffix.as_ref() == Some(suffix))
        {
            bail!("suffix {suffix} is given to both {} and {}, so their cells would share names", other.file, input.file);
        }
    }

    // every header difference, in one message
    let first = &inputs[0];
    let mut differences = Vec::new();
    for input in &inputs[1..] {
        for attribute in compared_attributes(inputs) {
            let reference = header_values(first, &attribute)?;
            let values = header_values(input, &attribute)?;
            if !same_values(reference, values) {
                differences.push(format!("{attribute} is {} in {} and {} in {}", describe(reference), first.file, describe(values), input.file));
            }
        }
    }
    if !differences.is_empty() {
        bail!("cannot merge: {}", differences.join("; "));
    }

    // cells, renamed
    let mut names: Vec<(String, usize)> = Vec::new();
    let mut cells: Vec<Vec<Item>> = Vec::new();
    let mut carried: Vec<(Item, &str)> = Vec::new();
    for (k, input) in inputs.iter().enumerate() {
        let mut kept = Vec::new();
        for cell in input.library.groups("cell") {
            if k > 0 {
                carry_references(cell, input, first, &mut carried)?;
            }
            let cell = renamed(cell, input)?;
            let name = cell.name().unwrap_or_default().to_string();
            if let Some((_, seen)) = names.iter().find(|(seen, _)| *seen == name) {
                if *seen == k {
                    bail!("cell {name} is in {} twice", input.file);
                }
                bail!("cell {name} is in both {} and {}; give one of them a suffix (LIB:SUFFIX)", inputs[*seen].file, input.file);
            }
            names.push((name, k));
            kept.push(Item::Group(cell));
        }
        cells.push(kept);
    }

    // defines, once each
    let mut defines: Vec<(&[Value], &str)> = Vec::new();
    let mut added_defines = Vec::new();
    for (k, input) in inputs.iter().enumerate() {
        for item in &input.library.items {
            let Item::Define(values) = item else { continue };
            match defines.iter().find(|(seen, _)| define_key(seen) == define_key(values)) {
                None => {
                    defines.push((values, &input.file));
                    if k > 0 {
                        added_defines.push(item.clone());
                    }
                }
                Some((seen, file)) if k > 0 && texts(seen) != texts(values) => bail!(
                    "define {} is ({}) in {file} and ({}) in {}",
                    define_key(values).join(" for "),
                    texts(seen).join(", "),
                    texts(values).join(", "),
                    input.file
                ),
                Some(_) => {}
            }
        }
    }

    // templates used by the cells of later inputs
    let mut templates: Vec<(&Group, &str)> = first.library.items.iter().filter_map(template).map(|group| (group, first.file.as_str())).collect();
    let mut added_templates = Vec::new();
    for input in &inputs[1..] {
        let used = used_names(&input.library);
        for group in input.library.items.iter().filter_map(template) {
            let name = group.name().unwrap_or_default();
            if !used.contains(name) {
                continue;
            }
            let same_name: Vec<&(&Group, &str)> = templates.iter().filter(|(seen, _)| seen.name() == Some(name)).collect();
            if same_name.iter().any(|(seen, _)| *seen == group) {
                continue;
            }
            if let Some((seen, file)) = same_name.first() {
                bail!("template {name} differs between {file} ({}) and {} ({}), and one name can't hold both", seen.kind, input.file, group.kind);
            }
            templates.push((group, &input.file));
            added_templates.push(Item::Group(group.clone()));
        }
    }

    // first header, with its own cells in place
    let mut cells = cells.into_iter();
    let mut first_cells = cells.next().unwrap_or_default().into_iter();
    let mut items: Vec<Item> = first
        .library
        .items
        .iter()
        .map(|item| if is_cell(item) { first_cells.next().unwrap() } else { item.clone() })
        .collect();

    // later cells after the last cell
    let at = items.iter().rposition(is_cell).map_or(items.len(), |k| k + 1);
    items.splice(at..at, cells.flatten());

    // templates after the last template, or ahead of the cells
    let at = items
        .iter()
        .rposition(|item| template(item).is_some())
        .map(|k| k + 1)
        .or_else(|| items.iter().position(is_cell))
        .unwrap_or(items.len());
    items.splice(at..at, added_templates);

    // defines after the last define, or first
    let at = items.iter().rposition(|item| matches!(item, Item::Define(_))).map_or(0, |k| k + 1);
    items.splice(at..at, added_defines);

    // carried voltages after the last voltage_map, carried groups ahead of the cells
    for (item, _) in carried {
        let at = match &item {
            Item::Complex { .. } => items
                .iter()
                .rposition(|other| matches!(other, Item::Complex { name, .. } if name == "voltage_map"))
                .map(|k| k + 1)
                .or_else(|| items.iter().position(|other| matches!(other, Item::Group(_))))
                .unwrap_or(items.len()),
            _ => items.iter().position(is_cell).unwrap_or(items.len()),
        };
        items.insert(at, item);
    }

    Ok(Group { kind: first.library.kind.clone(), args: first.library.args.clone(), items })
}

/// LIB or LIB:SUFFIX, split at the last colon.
pub fn split_input(spec: &str) -> Result<(PathBuf, Option<String>)> {
    let Some((path, suffix)) = spec.rsplit_once(':') else {
        return Ok((PathBuf::from(spec), None));
    };
    if path.is_empty() {
        bail!("{spec:?} names no library before its suffix");
    }
    check_suffix(suffix, spec)?;
    Ok((PathBuf::from(path), Some(suffix.to_string())))
}

fn check_suffix(suffix: &str, of: &str) -> Result<()> {
    if suffix.is_empty() || !suffix.bytes().all(|b| b.is_ascii_alphanumeric() || b == b'_') {
        bail!("suffix {suffix:?} of {of} is not a plain identifier of letters, digits and underscores");
    }
    Ok(())
}

/// Reads each LIB[:SUFFIX], merges them and writes OUTPUT, named after its file, with a comment
/// naming every input, its suffix and its sha256. Returns the number of cells written.
pub fn merge_files(specs: &[String], output: &Path) -> Result<usize> {
    let stem = output
        .file_stem()
        .and_then(|stem| stem.to_str())
        .filter(|stem| !stem.is_empty())
        .with_context(|| format!("output {} has no file name to name the library after", output.display()))?;

    let mut inputs = Vec::new();
    let mut sources = Vec::new();
    for spec in specs {
        let (path, suffix) = split_input(spec)?;
        let file = path.display().to_string();
        let bytes = std::fs::read(&path).with_context(|| format!("cannot read Liberty file {file}"))?;
        let text = std::str::from_utf8(&bytes).with_context(|| format!("Liberty file {file} is not UTF-8 text"))?;
        let library = super::parse_str(text, &file)?;
        // by file name alone, so that a merge of the same files from another folder is the same
        let name = path.file_name().map_or(file.clone(), |name| name.to_string_lossy().into_owned());
        sources.push(format!(
            "   {name}, {}, sha256 {}",
            suffix.as_deref().map_or("no suffix".to_string(), |suffix| format!("suffix {suffix}")),
            crate::output::sha256_hex(&bytes)
        ));
        inputs.push(MergeInput { library, file, suffix });
    }

    let mut merged = merge(&inputs)?;
    merged.args = vec![Value::quoted(stem)];
    let count = merged.groups("cell").count();
    let header = format!(
        "/* {stem}: merged by scaledlib {} from {} libraries; do not edit.\n{}\n   The header is that of the first library. A cell taken with a suffix is renamed CELL_SUFFIX and marked dont_use.\n*/\n",
        env!("CARGO_PKG_VERSION"),
        inputs.len(),
        sources.join("\n")
    );
    crate::output::write_atomic(output, format!("{header}{}", super::write_library(&merged)))?;
    Ok(count)
}

// every compared attribute, with any other threshold attribute that an input states
fn compared_attributes(inputs: &[MergeInput]) -> Vec<String> {
    let mut names: Vec<String> = UNIT_ATTRIBUTES.iter().chain(&CONVENTION_ATTRIBUTES).map(|name| name.to_string()).collect();
    for input in inputs {
        for item in &input.library.items {
            if let Item::Simple { name, .. } | Item::Complex { name, .. } = item
                && name.contains("_threshold_pct")
                && !names.contains(name)
            {
                names.push(name.clone());
            }
        }
    }
    names
}

// the values of a header attribute, simple or complex; None when absent
fn header_values<'a>(input: &'a MergeInput, attribute: &str) -> Result<Option<&'a [Value]>> {
    let mut found = input.library.items.iter().filter_map(|item| match item {
        Item::Simple { name, value } if name == attribute => Some(std::slice::from_ref(value)),
        Item::Complex { name, values } if name == attribute => Some(values.as_slice()),
        _ => None,
    });
    let values = found.next();
    if found.next().is_some() {
        bail!("{} states {attribute} more than once", input.file);
    }
    Ok(values)
}

// numbers as numbers, anything else as its text without quotes
fn same_values(left: Option<&[Value]>, right: Option<&[Value]>) -> bool {
    match (left, right) {
        (None, None) => true,
        (Some(left), Some(right)) => {
            left.len() == right.len()
                && left.iter().zip(right).all(|(a, b)| match (a.number(), b.number()) {
                    (Some(x), Some(y)) => x == y,
                    _ => a.text == b.text,
                })
        }
        _ => false,
    }
}

fn describe(values: Option<&[Value]>) -> String {
    let Some(values) = values else { return "absent".to_string() };
    let shown: Vec<String> = values.iter().map(|value| if value.quoted { format!("\"{}\"", value.text) } else { value.text.clone() }).collect();
    shown.join(", ")
}

fn renamed(cell: &Group, input: &MergeInput) -> Result<Group> {
    let Some(name) = cell.args.first() else {
        bail!("{} holds a cell group with no name", input.file);
    };
    let Some(suffix) = &input.suffix else {
        return Ok(cell.clone());
    };
    let mut cell = cell.clone();
    cell.args[0] = Value { text: format!("{}_{suffix}", name.text), quoted: name.quoted };

    // an existing dont_use is set in place
    let dont_use = Value::bare("true");
    if let Some(Item::Simple { value, .. }) = cell.items.iter_mut().find(|item| matches!(item, Item::Simple { name, .. } if name == "dont_use")) {
        *value = dont_use;
        return Ok(cell);
    }
    let at = cell.items.iter().position(|item| matches!(item, Item::Simple { name, .. } if name == "area")).map_or(0, |k| k + 1);
    cell.items.insert(at, Item::Simple { name: "dont_use".to_string(), value: dont_use });
    Ok(cell)
}

/// Header items that a cell names (a pg_pin's voltage_name, a bus_type, an input_voltage or
/// output_voltage), as (attribute, kind of the header item, name).
pub fn header_references(cell: &Group) -> Vec<(&'static str, &'static str, String)> {
    fn walk(group: &Group, out: &mut Vec<(&'static str, &'static str, String)>) {
        for item in &group.items {
            match item {
                Item::Simple { name, value } => {
                    let kind = match name.as_str() {
                        "voltage_name" => ("voltage_name", "voltage_map"),
                        "bus_type" => ("bus_type", "type"),
                        "input_voltage" => ("input_voltage", "input_voltage"),
                        "output_voltage" => ("output_voltage", "output_voltage"),
                        _ => continue,
                    };
                    if !out.iter().any(|(_, known, text)| *known == kind.1 && *text == value.text) {
                        out.push((kind.0, kind.1, value.text.clone()));
                    }
                }
                Item::Group(inner) => walk(inner, out),
                _ => {}
            }
        }
    }
    let mut out = Vec::new();
    walk(cell, &mut out);
    out
}

/// The header item of a kind and name: a voltage_map entry or a library-level group.
pub fn header_item<'a>(library: &'a Group, kind: &str, name: &str) -> Option<&'a Item> {
    library.items.iter().find(|item| item_names(item, kind, name))
}

// a header item that a later cell names is taken from its own header where the first lacks it, and
// one name must not stand for two items
fn carry_references<'a>(cell: &Group, input: &'a MergeInput, first: &'a MergeInput, carried: &mut Vec<(Item, &'a str)>) -> Result<()> {
    let cell_name = cell.name().unwrap_or_default();
    for (attribute, kind, name) in header_references(cell) {
        let own = header_item(&input.library, kind, &name);
        let (kept, file) = match header_item(&first.library, kind, &name) {
            Some(item) => (Some(item), first.file.as_str()),
            None => match carried.iter().find(|(item, _)| item_names(item, kind, &name)) {
                Some((item, file)) => (Some(item), *file),
                None => (None, ""),
            },
        };
        match (kept, own) {
            (_, None) => bail!("cell {cell_name} of {} names {attribute} {name}, and the header of {} has no {kind} {name}", input.file, input.file),
            (Some(kept), Some(own)) if kept != own => bail!("{kind} {name} differs between {file} and {}, and cell {cell_name} of {} names it", input.file, input.file),
            (Some(_), Some(_)) => {}
            (None, Some(own)) => carried.push((own.clone(), input.file.as_str())),
        }
    }
    Ok(())
}

fn item_names(item: &Item, kind: &str, name: &str) -> bool {
    match item {
        Item::Complex { name: found, values } => kind == "voltage_map" && found == "voltage_map" && values.first().is_some_and(|value| value.text == name),
        Item::Group(group) => group.kind == kind && group.name() == Some(name),
        _ => false,
    }
}

fn is_cell(item: &Item) -> bool {
    matches!(item, Item::Group(group) if group.kind == "cell")
}

fn template(item: &Item) -> Option<&Group> {
    match item {
        Item::Group(group) if group.kind.ends_with("_template") => Some(group),
        _ => None,
    }
}

// the first argument of every group inside the cells, which is where a table names its template
fn used_names(library: &Group) -> HashSet<&str> {
    fn walk<'a>(group: &'a Group, names: &mut HashSet<&'a str>) {
        for item in &group.items {
            if let Item::Group(inner) = item {
                if let Some(name) = inner.name() {
                    names.insert(name);
                }
                walk(inner, names);
            }
        }
    }
    let mut names = HashSet::new();
    for cell in library.groups("cell") {
        walk(cell, &mut names);
    }
    names
}

// an attribute may be defined for several group kinds, so the name and the group kind are the key
fn define_key(values: &[Value]) -> Vec<&str> {
    values.iter().take(2).map(|value| value.text.as_str()).collect()
}

fn texts(values: &[Value]) -> Vec<&str> {
    values.iter().map(|value| value.text.as_str()).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn inputs_split_at_the_last_colon() {
        assert_eq!(split_input("lib/a.lib").unwrap(), (PathBuf::from("lib/a.lib"), None));
        assert_eq!(split_input("lib/a.lib:nbti3y_sp50").unwrap(), (PathBuf::from("lib/a.lib"), Some("nbti3y_sp50".to_string())));
        assert_eq!(split_input("x:y/a.lib:S1").unwrap(), (PathBuf::from("x:y/a.lib"), Some("S1".to_string())));
        for spec in ["a.lib:", "a.lib:nbti-3y", "a.lib:x.y", "a.lib:nbti 3y", ":aged", "x:y/a.lib"] {
            assert!(split_input(spec).is_err(), "{spec}");
        }
    }

    #[test]
    fn values_compare_as_numbers_or_text() {
        let one = |value: Value| vec![value];
        let same = |a: Vec<Value>, b: Vec<Value>| same_values(Some(&a), Some(&b));
        assert!(same(one(Value::bare("50")), one(Value::bare("50.0"))));
        assert!(!same(one(Value::bare("50")), one(Value::bare("50.5"))));
        assert!(same(one(Value::quoted("1ns")), one(Value::bare("1ns"))));
        assert!(!same(one(Value::quoted("1ns")), one(Value::quoted("1ps"))));
        assert!(!same(one(Value::quoted("1ns")), one(Value::quoted("1.0ns"))));
        assert!(same(vec![Value::bare("1"), Value::quoted("pf")], vec![Value::bare("1.0000"), Value::bare("pf")]));
        assert!(!same(vec![Value::bare("1"), Value::quoted("pf")], vec![Value::bare("1"), Value::quoted("ff")]));
        assert!(!same(vec![Value::bare("1")], vec![Value::bare("1"), Value::bare("pf")]));
        assert!(!same_values(None, Some(&one(Value::bare("1")))));
        assert!(!same_values(Some(&one(Value::bare("1"))), None));
        assert!(same_values(None, None));
    }
}
