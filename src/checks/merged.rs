use std::collections::HashMap;
use std::fmt::Write as _;
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::str::FromStr;

use anyhow::{Context, Result, bail};

use super::map;
use super::reports::{self, sha256_hex};
use crate::liberty::{Group, Item, Value, parse_str};
use crate::output::write_atomic;

pub const KIND: &str = "merged_set";
const TITLE: &str = "Merged set against its sources";
const LIBRARY_PREFIX: &str = "scaledlib_hd__";
const NBTI: &str = "nbti_";
const OVERRIDE: &str = "nbti_k_override";

/// Header attributes that every source and the merged library must hold alike, compared as read.
pub const SHARED: [&str; 18] = [
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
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

/// A source library of the merge, and the suffix that its cells take in the merged library.
#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    pub path: PathBuf,
    pub suffix: Option<String>,
}

impl FromStr for Source {
    type Err = anyhow::Error;

    fn from_str(text: &str) -> Result<Source> {
        let (path, suffix) = match text.rsplit_once(':') {
            Some((path, suffix)) if !suffix.contains('/') => (path, Some(suffix)),
            _ => (text, None),
        };
        if path.is_empty() {
            bail!("'{text}' names no library");
        }
        if let Some(suffix) = suffix
            && (suffix.is_empty() || !suffix.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'))
        {
            bail!("the suffix '{suffix}' of '{text}' is not a word of letters, digits and underscores");
        }
        Ok(Source { path: PathBuf::from(path), suffix: suffix.map(str::to_string) })
    }
}

impl Source {
    fn file_name(&self) -> String {
        self.path.file_name().map_or_else(|| self.path.display().to_string(), |name| name.to_string_lossy().into_owned())
    }

    pub fn label(&self) -> String {
        match &self.suffix {
            Some(suffix) => format!("{}:{suffix}", self.file_name()),
            None => self.file_name(),
        }
    }

    /// The name a cell of this source takes in the merged library.
    pub fn merged_name(&self, cell: &str) -> String {
        match &self.suffix {
            Some(suffix) => format!("{cell}_{suffix}"),
            None => cell.to_string(),
        }
    }
}

/// A source as read, with what the check needs of it.
struct Loaded {
    source: Source,
    file: String,
    sha256: String,
    tree: Group,
    aged: bool,
}

impl Loaded {
    fn read(source: &Source) -> Result<Loaded> {
        let (sha256, _, tree) = read_tree(&source.path).context("cannot read a source library")?;
        let aged = defines(&tree).iter().any(|values| values.first().is_some_and(|name| name.text.starts_with(NBTI)));
        Ok(Loaded { source: source.clone(), file: source.file_name(), sha256, tree, aged })
    }

    fn cells(&self) -> impl Iterator<Item = &Group> {
        self.tree.groups("cell")
    }

    fn declares(&self, name: &str) -> bool {
        defines(&self.tree).iter().any(|values| values.first().is_some_and(|first| first.text == name))
    }
}

/// Reads a Liberty file once, so that the tree judged and the hash reported are of the same bytes.
fn read_tree(path: &Path) -> Result<(String, String, Group)> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read Liberty {}", path.display()))?;
    let sha256 = sha256_hex(&bytes);
    let text = String::from_utf8(bytes).with_context(|| format!("{} is not UTF-8 text", path.display()))?;
    let tree = parse_str(&text, &path.display().to_string())?;
    if tree.kind != "library" {
        bail!("{} holds a {} group, not a library", path.display(), tree.kind);
    }
    Ok((sha256, text, tree))
}

fn defines(library: &Group) -> Vec<&[Value]> {
    library
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Define(values) => Some(values.as_slice()),
            _ => None,
        })
        .collect()
}

/// A source as the report names it.
#[derive(Debug, Clone)]
pub struct SourceRow {
    pub label: String,
    pub sha256: String,
    pub cells: usize,
    pub aged: bool,
}

/// One cell of the sources or of the merged library, as judged.
#[derive(Debug, Clone)]
pub struct Row {
    pub cell: String,
    pub source: String,
    pub renamed: String,
    pub dont_use: String,
    pub ageing: String,
    /// whether its source library is aged
    pub aged: bool,
    pub differences: Vec<String>,
}

/// One tool's reading of the merged library.
#[derive(Debug, Clone)]
pub struct ToolRead {
    pub tool: &'static str,
    pub command: &'static str,
    pub problems: Vec<String>,
}

#[derive(Debug)]
pub struct Judgement {
    pub file: String,
    pub stem: String,
    pub sha256: String,
    pub sources: Vec<SourceRow>,
    pub header: Vec<String>,
    pub rows: Vec<Row>,
    pub tools: Vec<ToolRead>,
}

impl Judgement {
    pub fn differences(&self) -> Vec<String> {
        let mut all: Vec<String> = self.header.iter().map(|difference| format!("header: {difference}")).collect();
        for row in &self.rows {
            all.extend(row.differences.iter().map(|difference| format!("cell {}: {difference}", row.cell)));
        }
        for tool in &self.tools {
            all.extend(tool.problems.iter().map(|problem| format!("{}: {problem}", tool.tool)));
        }
        all
    }

    pub fn passed(&self) -> bool {
        !self.rows.is_empty() && self.differences().is_empty()
    }

    /// Cells of the sources that stand in the merged library.
    pub fn merged_cells(&self) -> usize {
        self.rows.iter().filter(|row| row.source != NO_SOURCE && !row.differences.iter().any(|d| d == MISSING)).count()
    }

    pub fn renamed_cells(&self) -> usize {
        self.rows.iter().filter(|row| row.renamed == "yes").count()
    }

    pub fn aged_cells(&self) -> usize {
        self.rows.iter().filter(|row| row.aged).count()
    }

    pub fn result(&self) -> String {
        let differences = self.differences();
        match differences.len() {
            0 if self.rows.is_empty() => "fail, no cell was judged".to_string(),
            0 => format!(
                "pass, {} cells from {} sources, {} renamed with dont_use : true, {} with their ageing attributes; OpenSTA and Yosys read it with no warning",
                self.merged_cells(),
                self.sources.len(),
                self.renamed_cells(),
                self.aged_cells()
            ),
            1 => format!("fail, 1 difference: {}", differences[0]),
            count => format!("fail, {count} differences, the first: {}", differences[0]),
        }
    }

    pub fn verdict(&self) -> String {
        format!("merged set {}: {}", self.file, self.result())
    }

    pub fn render(&self) -> String {
        let name = self.stem.strip_prefix(LIBRARY_PREFIX).unwrap_or(&self.stem);
        let mut cells: Vec<&str> = Vec::new();
        for row in &self.rows {
            if !cells.contains(&row.cell.as_str()) {
                cells.push(&row.cell);
            }
        }
        let mut out = String::new();
        let _ = writeln!(out, "# {TITLE} at {name}\n");
        let _ = writeln!(out, "Generated by `scaledlib check merged`; do not edit. {METHOD}\n");
        let _ = writeln!(out, "library: {}, sha256 {}\n", self.file, self.sha256);
        let _ = writeln!(out, "cells: {}\n", if cells.is_empty() { "none".to_string() } else { cells.join(", ") });
        let _ = writeln!(out, "result: {}\n", self.result());

        out.push_str("| source | cells | ageing | sha256 |\n|---|---|---|---|\n");
        for source in &self.sources {
            let ageing = if source.aged { "aged" } else { "fresh" };
            let _ = writeln!(out, "| {} | {} | {ageing} | {} |", source.label, source.cells, source.sha256);
        }
        out.push('\n');
        out.push_str(&self.table());
        out.push('\n');
        out.push_str("| tool | command | result |\n|---|---|---|\n");
        for tool in &self.tools {
            let result = if tool.problems.is_empty() { "pass".to_string() } else { tool.problems.join("; ").replace('|', "\\|") };
            let _ = writeln!(out, "| {} | {} | {result} |", tool.tool, tool.command);
        }
        let differences = self.differences();
        if !differences.is_empty() {
            out.push_str("\n## Differences\n\n");
            for difference in differences {
                let _ = writeln!(out, "- {difference}");
            }
        }
        out
    }

    pub fn table(&self) -> String {
        let mut out = String::from("| cell | source | renamed | dont_use | ageing attributes | result |\n|---|---|---|---|---|---|\n");
        for row in &self.rows {
            let result = if row.differences.is_empty() { "pass".to_string() } else { format!("fail ({})", row.differences.len()) };
            let _ = writeln!(out, "| {} | {} | {} | {} | {} | {result} |", row.cell, row.source, row.renamed, row.dont_use, row.ageing);
        }
        out
    }
}

const METHOD: &str = "Every cell of the merged library was compared item by item with its cell in the source libraries, read again from their files, and its header with the first source's header, every source's defines and the templates that its cells use. OpenSTA read the file with read_liberty and Yosys with read_liberty -lib.";
const NO_SOURCE: &str = "none";
const MISSING: &str = "is not in the merged library";

/// Reads the merged library and its sources, compares them and has OpenSTA and Yosys read the
/// merged file in BUILD/checks/merged/STEM/. A file that cannot be read is an error.
pub fn judge(lib: &Path, sources: &[Source], build: &Path) -> Result<Judgement> {
    if sources.is_empty() {
        bail!("no source library is given");
    }
    let file = lib.file_name().with_context(|| format!("{} has no file name", lib.display()))?.to_string_lossy().into_owned();
    let stem = lib
        .file_stem()
        .and_then(|stem| stem.to_str())
        .with_context(|| format!("{} has no file stem in UTF-8", lib.display()))?
        .to_string();
    let (sha256, text, merged) = read_tree(lib).context("cannot read the merged library")?;
    let loaded: Vec<Loaded> = sources.iter().map(Loaded::read).collect::<Result<_>>()?;

    let mut comparison = compare(&merged, &stem, &loaded);
    if !text.trim_start().starts_with("/*") {
        comparison.header.insert(0, "the file opens with no comment ahead of its library group".to_string());
    }
    let dir = build.join("checks").join("merged").join(&stem);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).with_context(|| format!("cannot clear run folder {}", dir.display()))?;
    }
    std::fs::create_dir_all(&dir).with_context(|| format!("cannot make run folder {}", dir.display()))?;
    let count = merged.groups("cell").count();
    let tools = vec![read_in_opensta(lib, count, &dir), read_in_yosys(lib, count, &dir)];

    Ok(Judgement {
        file,
        stem,
        sha256,
        sources: loaded
            .iter()
            .map(|source| SourceRow { label: source.source.label(), sha256: source.sha256.clone(), cells: source.cells().count(), aged: source.aged })
            .collect(),
        header: comparison.header,
        rows: comparison.rows,
        tools,
    })
}

struct Comparison {
    header: Vec<String>,
    rows: Vec<Row>,
}

/// A cell that the sources give, with the source it comes from.
struct Expected<'a> {
    name: String,
    source: &'a Loaded,
    cell: &'a Group,
}

fn compare(merged: &Group, stem: &str, sources: &[Loaded]) -> Comparison {
    let mut header = Vec::new();
    match merged.args.as_slice() {
        [name] if name.text == stem => {}
        args => header.push(format!("the library is named ({}), and its file stem is {stem}", describe_values(args))),
    }

    // cells the sources give, in order
    let mut expected: Vec<Expected> = Vec::new();
    for source in sources {
        for cell in source.cells() {
            let name = source.source.merged_name(cell.name().unwrap_or_default());
            if let Some(earlier) = expected.iter().find(|other| other.name == name) {
                header.push(format!("cell {name} would come from both {} and {}", earlier.source.source.label(), source.source.label()));
                continue;
            }
            expected.push(Expected { name, source, cell });
        }
    }
    let held: Vec<&Group> = merged.groups("cell").collect();
    let held_names: Vec<&str> = held.iter().map(|cell| cell.name().unwrap_or_default()).collect();

    let mut rows = Vec::new();
    let mut used_templates: Vec<(String, &Loaded, &str)> = Vec::new();
    for wanted in &expected {
        let renamed = wanted.source.source.suffix.is_some();
        let mut row = Row {
            cell: wanted.name.clone(),
            source: wanted.source.source.label(),
            renamed: if renamed { "yes" } else { "no" }.to_string(),
            dont_use: "-".to_string(),
            ageing: "-".to_string(),
            aged: wanted.source.aged,
            differences: Vec::new(),
        };
        let matching: Vec<&&Group> = held.iter().filter(|cell| cell.name() == Some(wanted.name.as_str())).collect();
        let Some(cell) = matching.first() else {
            row.differences.push(MISSING.to_string());
            rows.push(row);
            continue;
        };
        if matching.len() > 1 {
            row.differences.push(format!("stands {} times in the merged library", matching.len()));
        }
        row.dont_use = dont_use_values(cell);
        row.ageing = compare_cell(wanted, cell, renamed, &mut row.differences);
        for template in templates_used(wanted.source, wanted.cell) {
            used_templates.push((template, wanted.source, wanted.cell.name().unwrap_or_default()));
        }
        rows.push(row);
    }

    // cells of no source
    for (index, name) in held_names.iter().enumerate() {
        if held_names[..index].contains(name) || expected.iter().any(|wanted| wanted.name == *name) {
            continue;
        }
        let count = held_names.iter().filter(|other| *other == name).count();
        let mut differences = vec!["stands in the merged library and comes from no source".to_string()];
        if count > 1 {
            differences.push(format!("stands {count} times in the merged library"));
        }
        rows.push(Row {
            cell: name.to_string(),
            source: NO_SOURCE.to_string(),
            renamed: "-".to_string(),
            dont_use: held.iter().find(|cell| cell.name() == Some(*name)).map_or("-".to_string(), |cell| dont_use_values(cell)),
            ageing: "-".to_string(),
            aged: false,
            differences,
        });
    }

    // order of the cells that both hold
    let mut in_merged: Vec<&str> = Vec::new();
    for name in &held_names {
        if !in_merged.contains(name) && expected.iter().any(|wanted| wanted.name == *name) {
            in_merged.push(name);
        }
    }
    let in_sources: Vec<&str> = expected.iter().map(|wanted| wanted.name.as_str()).filter(|name| held_names.contains(name)).collect();
    if let Some(place) = (0..in_sources.len()).find(|&place| in_sources[place] != in_merged[place]) {
        let difference = format!(
            "stands at place {} of the merged cells where the sources put {}",
            place + 1,
            in_sources[place]
        );
        if let Some(row) = rows.iter_mut().find(|row| row.cell == in_merged[place]) {
            row.differences.push(difference);
        }
    }

    compare_header(merged, sources, &used_templates, &mut header);
    header.extend(undeclared(merged));
    Comparison { header, rows }
}

// the voltages, bus types and input and output voltages that a cell names
fn named_items<'a>(group: &'a Group, out: &mut Vec<(&'a str, &'a str)>) {
    for item in &group.items {
        match item {
            Item::Simple { name, value } if ["voltage_name", "bus_type", "input_voltage", "output_voltage"].contains(&name.as_str()) => {
                out.push((name.as_str(), value.text.as_str()))
            }
            Item::Group(inner) => named_items(inner, out),
            _ => {}
        }
    }
}

fn declaration<'a>(library: &'a Group, attribute: &str, name: &str) -> Option<&'a Item> {
    library.items.iter().find(|item| match item {
        Item::Complex { name: found, values } => attribute == "voltage_name" && found == "voltage_map" && values.first().is_some_and(|value| value.text == name),
        Item::Group(group) => {
            let kind = if attribute == "bus_type" { "type" } else { attribute };
            group.kind == kind && group.name() == Some(name)
        }
        _ => false,
    })
}

// what a later source declares for its own cells and the first source lacks
fn carried_items(sources: &[Loaded]) -> Vec<&Item> {
    let mut carried: Vec<&Item> = Vec::new();
    for source in &sources[1..] {
        for cell in source.cells() {
            let mut named = Vec::new();
            named_items(cell, &mut named);
            for (attribute, name) in named {
                if declaration(&sources[0].tree, attribute, name).is_some() {
                    continue;
                }
                if let Some(item) = declaration(&source.tree, attribute, name)
                    && !carried.contains(&item)
                {
                    carried.push(item);
                }
            }
        }
    }
    carried
}

// a voltage, bus type or input or output voltage that a merged cell names and the header lacks
fn undeclared(merged: &Group) -> Vec<String> {
    let mut out = Vec::new();
    for cell in merged.groups("cell") {
        let mut named = Vec::new();
        named_items(cell, &mut named);
        for (attribute, name) in named {
            let line = format!("cell {} names {attribute} {name}, which the merged header does not declare", cell.name().unwrap_or_default());
            if declaration(merged, attribute, name).is_none() && !out.contains(&line) {
                out.push(line);
            }
        }
    }
    out
}

fn dont_use_values(cell: &Group) -> String {
    let values: Vec<String> = cell
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Simple { name, value } if name == "dont_use" => Some(describe_value(value)),
            _ => None,
        })
        .collect();
    if values.is_empty() { "none".to_string() } else { values.join(", ") }
}

fn is_nbti(item: &Item) -> bool {
    matches!(item, Item::Simple { name, .. } if name.starts_with(NBTI))
}

/// Compares one merged cell with its source cell and returns its ageing column. A renamed cell
/// must carry `dont_use : true` right after its area, which is then set aside; the nbti_
/// attributes of the cell are judged apart; every other item must be the source's.
fn compare_cell(wanted: &Expected, cell: &Group, renamed: bool, out: &mut Vec<String>) -> String {
    let source = wanted.source;
    if cell.args.len() != 1 {
        out.push(format!("the cell group has {} arguments ({}), not its name alone", cell.args.len(), describe_values(&cell.args)));
    }

    let mut items: Vec<&Item> = cell.items.iter().collect();
    if renamed {
        let area = items.iter().position(|item| matches!(item, Item::Simple { name, .. } if name == "area"));
        if !wanted.cell.items.iter().any(|item| matches!(item, Item::Simple { name, .. } if name == "area")) {
            out.push(format!("its cell in {} has no area, so dont_use has no place", source.file));
        }
        match area.map(|at| (at, items.get(at + 1))) {
            Some((at, Some(Item::Simple { name, value }))) if name == "dont_use" => {
                if *value != Value::bare("true") {
                    out.push(format!("dont_use is {}, and a renamed cell must carry dont_use : true", describe_value(value)));
                }
                items.remove(at + 1);
            }
            Some(_) => out.push("a renamed cell must carry dont_use : true right after its area, and this one does not".to_string()),
            None => out.push("has no area, so it cannot carry dont_use : true right after it".to_string()),
        }
    }

    let source_items: Vec<&Item> = wanted.cell.items.iter().filter(|item| !is_nbti(item)).collect();
    let merged_items: Vec<&Item> = items.iter().copied().filter(|item| !is_nbti(item)).collect();
    let before = out.len();
    compare_items(&source_items, &merged_items, "", &source.file, out);

    // an nbti_ attribute moved among the other items, which the comparison above does not see
    if out.len() == before {
        let source_keys: Vec<String> = keyed(&wanted.cell.items.iter().collect::<Vec<_>>()).into_iter().map(|(key, _)| key).collect();
        let merged_keys: Vec<String> = keyed(&items).into_iter().map(|(key, _)| key).collect();
        if source_keys.len() == merged_keys.len()
            && let Some(at) = (0..source_keys.len()).find(|&at| source_keys[at] != merged_keys[at])
        {
            out.push(format!("{} stands where {} has {}", merged_keys[at], source.file, source_keys[at]));
        }
    }

    let source_nbti: Vec<(&str, &Value)> = nbti_attributes(wanted.cell);
    let merged_nbti: Vec<(&str, &Value)> = nbti_attributes(cell);
    if !source.aged {
        for (name, value) in &merged_nbti {
            out.push(format!("{name} is {}, and {} is a fresh library, so its cells carry no ageing attribute", describe_value(value), source.file));
        }
        return if merged_nbti.is_empty() { "none".to_string() } else { format!("{} on a fresh cell", merged_nbti.len()) };
    }

    let mut required: Vec<&str> = crate::characterise::library::AGEING_ATTRIBUTES
        .iter()
        .map(|(name, _)| *name)
        .filter(|name| *name != OVERRIDE || source.declares(OVERRIDE))
        .collect();
    for (name, _) in &source_nbti {
        if !required.contains(name) {
            required.push(name);
        }
    }
    let mut equal = 0;
    for name in &required {
        let ours = source_nbti.iter().find(|(other, _)| other == name).map(|(_, value)| *value);
        let theirs = merged_nbti.iter().find(|(other, _)| other == name).map(|(_, value)| *value);
        match (ours, theirs) {
            (Some(ours), Some(theirs)) if ours == theirs => equal += 1,
            (Some(ours), Some(theirs)) => out.push(format!(
                "{name} is {} in the merged library and {} in {}",
                describe_value(theirs),
                describe_value(ours),
                source.file
            )),
            (Some(ours), None) => out.push(format!("{name} ({} in {}) is not in the merged library", describe_value(ours), source.file)),
            (None, _) => out.push(format!("its cell in the aged library {} carries no {name}", source.file)),
        }
    }
    for (index, (name, value)) in merged_nbti.iter().enumerate() {
        if !source_nbti.iter().any(|(other, _)| other == name) {
            out.push(format!("{name} : {} is in the merged library and not in {}", describe_value(value), source.file));
        } else if merged_nbti[..index].iter().any(|(other, _)| other == name) {
            out.push(format!("{name} stands more than once in the merged cell"));
        }
    }
    format!("{equal} of {}", required.len())
}

fn nbti_attributes(cell: &Group) -> Vec<(&str, &Value)> {
    cell.items
        .iter()
        .filter_map(|item| match item {
            Item::Simple { name, value } if name.starts_with(NBTI) => Some((name.as_str(), value)),
            _ => None,
        })
        .collect()
}

fn is_template(group: &Group) -> bool {
    group.kind.ends_with("_template")
}

fn template_key(group: &Group) -> String {
    format!("{}({})", group.kind, describe_values(&group.args))
}

/// The keys of the source's templates that a cell names in any of its groups.
fn templates_used(source: &Loaded, cell: &Group) -> Vec<String> {
    let mut named = Vec::new();
    collect_arguments(cell, &mut named);
    let mut used = Vec::new();
    for template in source.tree.items.iter().filter_map(|item| match item {
        Item::Group(group) if is_template(group) => Some(group),
        _ => None,
    }) {
        let key = template_key(template);
        if template.name().is_some_and(|name| named.contains(&name)) && !used.contains(&key) {
            used.push(key);
        }
    }
    used
}

fn collect_arguments<'a>(group: &'a Group, out: &mut Vec<&'a str>) {
    for item in &group.items {
        if let Item::Group(inner) = item {
            if let Some(name) = inner.name() {
                out.push(name);
            }
            collect_arguments(inner, out);
        }
    }
}

fn header_attributes(library: &Group) -> Vec<&Item> {
    library.items.iter().filter(|item| matches!(item, Item::Simple { .. } | Item::Complex { .. })).collect()
}

fn header_groups(library: &Group) -> Vec<&Group> {
    library
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Group(group) if group.kind != "cell" => Some(group),
            _ => None,
        })
        .collect()
}

fn shared_value(library: &Group, name: &str) -> Option<String> {
    library.items.iter().find_map(|item| match item {
        Item::Simple { name: found, value } if found == name => Some(describe_value(value)),
        Item::Complex { name: found, values } if found == name => Some(format!("({})", describe_values(values))),
        _ => None,
    })
}

// numbers as numbers (50 and 50.0 agree) and words without their quotes, as a merge compares them
fn shared_key(library: &Group, name: &str) -> Option<Vec<String>> {
    let values: Vec<&Value> = library.items.iter().find_map(|item| match item {
        Item::Simple { name: found, value } if found == name => Some(vec![value]),
        Item::Complex { name: found, values } if found == name => Some(values.iter().collect()),
        _ => None,
    })?;
    Some(values.iter().map(|value| value.text.trim().parse::<f64>().map_or_else(|_| value.text.clone(), |number| format!("{number:e}"))).collect())
}

fn compare_header(merged: &Group, sources: &[Loaded], used: &[(String, &Loaded, &str)], out: &mut Vec<String>) {
    let first = &sources[0];

    // items a merge takes from a later source's header, because a cell of it names them
    let carried = carried_items(sources);
    let not_carried = |item: &&Item| !carried.iter().any(|other| *other == *item);

    // attributes of the first source
    let merged_attributes: Vec<&Item> = header_attributes(merged).into_iter().filter(not_carried).collect();
    compare_items(&header_attributes(&first.tree), &merged_attributes, "", &first.file, out);

    // units, nominal conditions, thresholds and derate of every source
    for name in SHARED {
        let Some(kept) = shared_value(&first.tree, name) else {
            out.push(format!("{} has no {name}", first.file));
            continue;
        };
        for other in &sources[1..] {
            match shared_value(&other.tree, name) {
                None => out.push(format!("{} has no {name}", other.file)),
                Some(value) if shared_key(&first.tree, name) != shared_key(&other.tree, name) => {
                    out.push(format!("{name} is {kept} in {} and {value} in {}", first.file, other.file))
                }
                Some(_) => {}
            }
        }
    }

    // defines of every source
    let merged_defines = defines(merged);
    let mut seen: Vec<(String, &[Value], &str)> = Vec::new();
    for source in sources {
        for values in defines(&source.tree) {
            let key = define_key(values);
            match seen.iter().find(|(other, ..)| *other == key) {
                Some((_, earlier, file)) if *earlier != values => out.push(format!(
                    "define({}) of {file} and define({}) of {} differ",
                    describe_values_tight(earlier),
                    describe_values_tight(values),
                    source.file
                )),
                Some(_) => {}
                None => seen.push((key, values, &source.file)),
            }
        }
    }
    for (key, values, file) in &seen {
        let found: Vec<&&[Value]> = merged_defines.iter().filter(|other| define_key(other) == *key).collect();
        match found.as_slice() {
            [] => out.push(format!("define({}) of {file} is not in the merged library", describe_values_tight(values))),
            [other] if **other == *values => {}
            [other] => out.push(format!(
                "define({}) is define({}) in the merged library",
                describe_values_tight(values),
                describe_values_tight(other)
            )),
            many => out.push(format!("define({}) stands {} times in the merged library", describe_values_tight(values), many.len())),
        }
    }
    for values in &merged_defines {
        if !seen.iter().any(|(key, ..)| *key == define_key(values)) {
            out.push(format!("define({}) is in the merged library and in no source", describe_values_tight(values)));
        }
    }

    // groups of the first header
    let held: Vec<&Group> = header_groups(merged).into_iter().filter(|group| !carried.iter().any(|item| matches!(item, Item::Group(other) if other == *group))).collect();
    let copies = |key: &str| -> Vec<&Group> { held.iter().copied().filter(|other| template_key(other) == key).collect() };
    let mut first_keys = Vec::new();
    let mut differing = Vec::new();
    for group in header_groups(&first.tree) {
        let key = template_key(group);
        match copies(&key).as_slice() {
            [] => out.push(format!("{key} of {} is not in the merged library", first.file)),
            [other] => {
                let before = out.len();
                compare_items(&group.items.iter().collect::<Vec<_>>(), &other.items.iter().collect::<Vec<_>>(), &format!("{key}/"), &first.file, out);
                if out.len() > before {
                    differing.push(key.clone());
                }
            }
            many => out.push(format!("{key} stands {} times in the merged library", many.len())),
        }
        first_keys.push(key);
    }

    // templates of the other sources that their cells use
    let mut judged: Vec<(String, &str)> = Vec::new();
    for (key, source, cell) in used {
        if std::ptr::eq(*source, first) || differing.contains(key) || judged.iter().any(|(other, file)| other == key && *file == source.file) {
            continue;
        }
        judged.push((key.clone(), &source.file));
        let Some(template) = header_groups(&source.tree).into_iter().find(|group| template_key(group) == *key) else {
            continue;
        };
        match copies(key).as_slice() {
            [] => out.push(format!("{key} of {}, which its cell {cell} uses, is not in the merged library", source.file)),
            [other] => compare_items(&template.items.iter().collect::<Vec<_>>(), &other.items.iter().collect::<Vec<_>>(), &format!("{key}/"), &source.file, out),
            many if !first_keys.contains(key) && judged.iter().filter(|(other, _)| other == key).count() == 1 => {
                out.push(format!("{key} stands {} times in the merged library", many.len()));
            }
            _ => {}
        }
    }

    // groups that neither the first header nor a cell of another source brings
    let mut others: Vec<String> = Vec::new();
    for group in &held {
        let key = template_key(group);
        if first_keys.contains(&key) || others.contains(&key) || used.iter().any(|(other, ..)| *other == key) {
            continue;
        }
        others.push(key.clone());
        let carriers: Vec<&str> = sources[1..]
            .iter()
            .filter(|source| header_groups(&source.tree).iter().any(|other| is_template(other) && template_key(other) == key))
            .map(|source| source.file.as_str())
            .collect();
        match carriers.as_slice() {
            [] => out.push(format!("group {key} is in the merged library and in neither the first header nor another source's templates")),
            files => out.push(format!("{key} of {} is carried, and no merged cell from there uses it", files.join(" and "))),
        }
    }
}

/// A define is known by the attribute and the group it declares.
fn define_key(values: &[Value]) -> String {
    values.iter().take(2).map(|value| value.text.as_str()).collect::<Vec<_>>().join(",")
}

// comparison of item lists, each item found by its name and its count among items of that name

fn item_key(item: &Item) -> String {
    match item {
        Item::Simple { name, .. } => name.clone(),
        Item::Complex { name, .. } => format!("{name}()"),
        Item::Define(values) => format!("define({})", define_key(values)),
        Item::Group(group) => template_key(group),
    }
}

fn keyed<'a>(items: &[&'a Item]) -> Vec<(String, &'a Item)> {
    let mut counts: HashMap<String, usize> = HashMap::new();
    items
        .iter()
        .map(|item| {
            let base = item_key(item);
            let count = counts.entry(base.clone()).or_default();
            *count += 1;
            let key = if *count == 1 { base } else { format!("{base}[{count}]") };
            (key, *item)
        })
        .collect()
}

/// Every item of `source` must be in `merged` under the same key with the same text, in the
/// same order, and `merged` must hold no other. Each difference is pushed with its place.
fn compare_items(source: &[&Item], merged: &[&Item], place: &str, file: &str, out: &mut Vec<String>) {
    let left = keyed(source);
    let right = keyed(merged);
    for (key, item) in &left {
        match right.iter().find(|(other, _)| other == key) {
            None => out.push(format!("{place}{} is in {file} and not in the merged library", describe_item(item))),
            Some((_, other)) => compare_item(key, item, other, place, file, out),
        }
    }
    for (key, item) in &right {
        if !left.iter().any(|(other, _)| other == key) {
            out.push(format!("{place}{} is in the merged library and not in {file}", describe_item(item)));
        }
    }

    let common_left: Vec<&str> = left.iter().map(|(key, _)| key.as_str()).filter(|key| right.iter().any(|(other, _)| other == key)).collect();
    let common_right: Vec<&str> = right.iter().map(|(key, _)| key.as_str()).filter(|key| left.iter().any(|(other, _)| other == key)).collect();
    if let Some(at) = (0..common_left.len()).find(|&at| common_left[at] != common_right[at]) {
        out.push(format!("{place}{} stands where {file} has {}", common_right[at], common_left[at]));
    }
}

fn compare_item(key: &str, source: &Item, merged: &Item, place: &str, file: &str, out: &mut Vec<String>) {
    let versus = |ours: String, theirs: String| format!("{place}{key} is {theirs} in the merged library and {ours} in {file}");
    match (source, merged) {
        (Item::Simple { value: ours, .. }, Item::Simple { value: theirs, .. }) => {
            if ours != theirs {
                out.push(versus(describe_value(ours), describe_value(theirs)));
            }
        }
        (Item::Complex { values: ours, .. }, Item::Complex { values: theirs, .. }) => {
            if ours != theirs {
                out.push(match first_entry_difference(ours, theirs) {
                    Some((entry, a, b)) => format!("{place}{key} {entry} is {b} in the merged library and {a} in {file}"),
                    None => versus(format!("({})", describe_values(ours)), format!("({})", describe_values(theirs))),
                });
            }
        }
        (Item::Define(ours), Item::Define(theirs)) => {
            if ours != theirs {
                out.push(versus(format!("({})", describe_values(ours)), format!("({})", describe_values(theirs))));
            }
        }
        (Item::Group(ours), Item::Group(theirs)) => {
            let inner = format!("{place}{key}/");
            compare_items(&ours.items.iter().collect::<Vec<_>>(), &theirs.items.iter().collect::<Vec<_>>(), &inner, file, out);
        }
        _ => unreachable!("items of one key are of one kind"),
    }
}

/// The first entry that differs between two value lists of equal shape, named by its place: the
/// entry of a single list, the value of a list of single values, else the row and entry of a table.
fn first_entry_difference(ours: &[Value], theirs: &[Value]) -> Option<(String, String, String)> {
    if ours.len() != theirs.len() {
        return None;
    }
    let (row, (a, b)) = ours.iter().zip(theirs).enumerate().find(|(_, (a, b))| a != b)?;
    let left: Vec<&str> = a.text.split(',').map(str::trim).collect();
    let right: Vec<&str> = b.text.split(',').map(str::trim).collect();
    if a.quoted != b.quoted || left.len() != right.len() {
        return None;
    }
    let entry = left.iter().zip(&right).position(|(x, y)| x != y)?;
    let place = match (ours.len(), left.len()) {
        (1, _) => format!("entry {}", entry + 1),
        (_, 1) => format!("value {}", row + 1),
        _ => format!("row {} entry {}", row + 1, entry + 1),
    };
    Some((place, left[entry].to_string(), right[entry].to_string()))
}

fn describe_item(item: &Item) -> String {
    match item {
        Item::Simple { name, value } => format!("{name} : {}", describe_value(value)),
        Item::Complex { name, values } => format!("{name}({})", describe_values(values)),
        Item::Define(values) => format!("define({})", describe_values_tight(values)),
        Item::Group(group) => format!("group {}", template_key(group)),
    }
}

fn describe_value(value: &Value) -> String {
    if value.quoted { format!("\"{}\"", value.text) } else { value.text.clone() }
}

fn describe_values(values: &[Value]) -> String {
    values.iter().map(describe_value).collect::<Vec<_>>().join(", ")
}

fn describe_values_tight(values: &[Value]) -> String {
    values.iter().map(describe_value).collect::<Vec<_>>().join(",")
}

// tools

/// The merged library's absolute path, for a tool script run in another folder.
fn script_path(lib: &Path) -> Result<String, String> {
    let path = lib.canonicalize().map_err(|error| format!("cannot find {}: {error}", lib.display()))?;
    let path = path.to_str().ok_or_else(|| format!("the path {} is not UTF-8", path.display()))?;
    if path.contains(|c: char| c.is_whitespace() || matches!(c, '"' | '{' | '}' | '\\')) {
        return Err(format!("the path {path} holds a space, quote, brace or backslash, which a tool script can't carry"));
    }
    Ok(path.to_string())
}

/// OpenSTA reads the file and prints its cell count, which must be the only line it prints.
fn read_in_opensta(lib: &Path, cells: usize, dir: &Path) -> ToolRead {
    let mut read = ToolRead { tool: "OpenSTA", command: "read_liberty", problems: Vec::new() };
    let path = match script_path(lib) {
        Ok(path) => path,
        Err(problem) => {
            read.problems.push(problem);
            return read;
        }
    };
    let script = format!("read_liberty {{{path}}}\nputs \"cells [llength [get_lib_cells */*]]\"\n");
    if let Err(error) = std::fs::write(dir.join("read.tcl"), script) {
        read.problems.push(format!("cannot write its script in {}: {error}", dir.display()));
        return read;
    }
    let output = match Command::new("sta").args(["-no_init", "-no_splash", "-threads", "1", "-exit", "read.tcl"]).current_dir(dir).output() {
        Ok(output) => output,
        Err(error) => {
            read.problems.push(format!("could not be started (is sta on PATH?): {error}"));
            return read;
        }
    };
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let _ = std::fs::write(dir.join("opensta.log"), &log);

    if !output.status.success() {
        read.problems.push(match output.status.signal() {
            Some(signal) => format!("crashed on signal {signal}"),
            None => format!("exited with {}", output.status),
        });
    }
    read.problems.extend(opensta_problems(&log, cells));
    read
}

fn read_in_yosys(lib: &Path, cells: usize, dir: &Path) -> ToolRead {
    let mut read = ToolRead { tool: "Yosys", command: "read_liberty -lib", problems: Vec::new() };
    let run = match script_path(lib) {
        Ok(path) => map::yosys(dir, "read", &format!("read_liberty -lib {path}\n")),
        Err(problem) => {
            read.problems.push(problem);
            return read;
        }
    };
    let run = match run {
        Ok(run) => run,
        Err(error) => {
            read.problems.push(format!("{error:#}"));
            return read;
        }
    };
    if !run.success {
        let mut lines = map::errors(&run.log);
        if lines.is_empty() {
            lines.push(run.log.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("no output").to_string());
        }
        read.problems.push(format!("failed: {}", lines.join(" / ")));
    }
    read.problems.extend(yosys_problems(&run.log, cells));
    read
}

/// Every line of OpenSTA's output but the cell count is a problem.
pub fn opensta_problems(log: &str, cells: usize) -> Vec<String> {
    log_problems(log, cells, |_| false, |line| line.strip_prefix("cells "))
}

/// A Yosys log of `read_liberty -lib` may hold the script and frontend titles beside the count of
/// imported cells. Any other line is a problem.
pub fn yosys_problems(log: &str, cells: usize) -> Vec<String> {
    log_problems(
        log,
        cells,
        |line| line.starts_with("-- Executing script file") || is_frontend_title(line),
        |line| line.strip_prefix("Imported ")?.strip_suffix(" cell types from liberty file."),
    )
}

/// The lines of a tool's log that are neither `known` nor a cell count, and what is wrong with the
/// count, which must be given once and be the merged library's.
fn log_problems(log: &str, cells: usize, known: impl Fn(&str) -> bool, count: impl Fn(&str) -> Option<&str>) -> Vec<String> {
    let mut problems = Vec::new();
    let mut counts = Vec::new();
    for line in log.lines().map(str::trim).filter(|line| !line.is_empty() && !known(line)) {
        match count(line).map(str::parse::<usize>) {
            Some(Ok(count)) => counts.push(count),
            _ => problems.push(format!("'{line}'")),
        }
    }
    match counts.as_slice() {
        [count] if *count == cells => {}
        [count] => problems.push(format!("read {count} cells, and the merged library holds {cells}")),
        [] => problems.push("printed no cell count".to_string()),
        _ => problems.push(format!("printed {} cell counts", counts.len())),
    }
    problems
}

// "1. Executing Liberty frontend: /path/x.lib"
fn is_frontend_title(line: &str) -> bool {
    line.split_once(". Executing Liberty frontend: ")
        .is_some_and(|(number, _)| !number.is_empty() && number.bytes().all(|b| b.is_ascii_digit()))
}

#[derive(clap::Args, Debug)]
pub struct Args {
    /// merged library to judge, whose library group must be named after its file stem
    #[arg(long)]
    pub lib: PathBuf,
    /// source libraries in merge order, each LIB or LIB:SUFFIX, the suffix of the cells taken from LIB
    #[arg(long = "source", required = true, num_args = 1..)]
    pub sources: Vec<Source>,
    /// markdown report to write, naming the merged library and its sha256; written on a failure too
    #[arg(long)]
    pub report: Option<PathBuf>,
    /// build folder for the runs of OpenSTA and Yosys
    #[arg(long, default_value = "build")]
    pub build: PathBuf,
}

pub fn run(args: Args) -> Result<()> {
    reports::clear(args.report.as_deref())?;
    let judgement = judge(&args.lib, &args.sources, &args.build)?;
    let text = judgement.render();
    print!("{text}");
    if let Some(path) = &args.report {
        write_atomic(path, &text)?;
        println!("wrote {}", path.display());
    }
    println!("{}", judgement.verdict());
    if !judgement.passed() {
        let differences = judgement.differences();
        bail!("the merged set {} fails with {} differences:\n{}", args.lib.display(), differences.len(), differences.join("\n"));
    }
    Ok(())
}
