use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use scaledlib::checks::merged::{Judgement, Source, judge, opensta_problems, yosys_problems};
use scaledlib::checks::reports::{self, Outcome};
use scaledlib::liberty::{Group, Item, Value, parse_file, write_library};

use crate::common::{self, root};

const BIN: &str = env!("CARGO_BIN_EXE_scaledlib");
const TT_SET: &str = "scaledlib_hd__tt_025C_1v80_nbti";
const SS_SET: &str = "scaledlib_hd__ss_100C_1v60_nbti";
const TT_SOURCES: [(&str, Option<&str>); 3] = [
    ("lib/scaledlib_hd__tt_025C_1v80.lib", None),
    ("lib/scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib", Some("nbti3y_sp50")),
    ("lib/scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib", Some("nbti10y_sp50")),
];
const SS_SOURCES: [(&str, Option<&str>); 3] = [
    ("lib/scaledlib_hd__ss_100C_1v60.lib", None),
    ("lib/scaledlib_hd__ss_100C_1v60_nbti10y_sp50.lib", Some("nbti10y_sp50")),
    ("lib/scaledlib_hd__ss_100C_1v60_nbti10y_dc.lib", Some("nbti10y_dc")),
];
const EINVN: &str = "sky130_fd_sc_hd__einvn_1";
const NOR3: &str = "sky130_fd_sc_hd__nor3_1";
const MUX2I: &str = "sky130_fd_sc_hd__mux2i_1";
const EINVN_3Y: &str = "sky130_fd_sc_hd__einvn_1_nbti3y_sp50";
const EINVN_10Y: &str = "sky130_fd_sc_hd__einvn_1_nbti10y_sp50";
const NOR3_10Y: &str = "sky130_fd_sc_hd__nor3_1_nbti10y_sp50";
const MUX2I_3Y: &str = "sky130_fd_sc_hd__mux2i_1_nbti3y_sp50";

fn scratch(name: &str) -> PathBuf {
    let dir = common::run_dir("merged", name);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn printed(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

type Inputs = Vec<(PathBuf, Option<String>)>;

fn sources(inputs: &Inputs) -> Vec<Source> {
    inputs.iter().map(|(path, suffix)| Source { path: path.clone(), suffix: suffix.clone() }).collect()
}

fn committed(inputs: &[(&str, Option<&str>)]) -> Inputs {
    inputs.iter().map(|(path, suffix)| (root(path), suffix.map(str::to_string))).collect()
}

// the merged set as the rules of the merge make it, built here with the tree alone

fn names_template(group: &Group, name: &str) -> bool {
    group.items.iter().any(|item| match item {
        Item::Group(inner) => inner.name() == Some(name) || names_template(inner, name),
        _ => false,
    })
}

fn insert_dont_use(cell: &mut Group) {
    let area = cell.items.iter().position(|item| matches!(item, Item::Simple { name, .. } if name == "area")).unwrap();
    cell.items.insert(area + 1, Item::Simple { name: "dont_use".into(), value: Value::bare("true") });
}

fn merge(inputs: &Inputs, stem: &str) -> Group {
    let libraries: Vec<Group> = inputs.iter().map(|(path, _)| parse_file(path).unwrap()).collect();
    assert!(inputs[0].1.is_none());
    let mut merged = libraries[0].clone();
    merged.args = vec![Value::quoted(stem)];
    for (library, (_, suffix)) in libraries.iter().zip(inputs).skip(1) {
        let suffix = suffix.as_deref().unwrap();

        // defines, once each
        for item in &library.items {
            if matches!(item, Item::Define(_)) && !merged.items.contains(item) {
                let at = merged.items.iter().rposition(|item| matches!(item, Item::Define(_))).map_or(0, |at| at + 1);
                merged.items.insert(at, item.clone());
            }
        }

        // templates that its cells use, identical ones once
        let cells: Vec<&Group> = library.groups("cell").collect();
        for template in library.groups("lu_table_template") {
            let name = template.name().unwrap();
            if !cells.iter().any(|cell| names_template(cell, name)) {
                continue;
            }
            match merged.group("lu_table_template", name) {
                Some(kept) => assert_eq!(kept, template, "{name}"),
                None => {
                    let at = merged.items.iter().position(|item| matches!(item, Item::Group(group) if group.kind == "cell")).unwrap();
                    merged.items.insert(at, Item::Group(template.clone()));
                }
            }
        }

        // cells renamed, with dont_use, after those before
        for cell in cells {
            let mut cell = cell.clone();
            cell.args = vec![Value::quoted(&format!("{}_{suffix}", cell.name().unwrap()))];
            insert_dont_use(&mut cell);
            merged.items.push(Item::Group(cell));
        }
    }
    merged
}

fn write_set(dir: &Path, stem: &str, tree: &Group) -> PathBuf {
    let path = dir.join(format!("{stem}.lib"));
    std::fs::write(&path, format!("/* merged set written by a test from the committed libraries */\n{}", write_library(tree))).unwrap();
    path
}

fn tt_set() -> Group {
    merge(&committed(&TT_SOURCES), TT_SET)
}

fn cell_mut<'a>(library: &'a mut Group, name: &str) -> &'a mut Group {
    library.group_mut("cell", name).unwrap_or_else(|| panic!("no cell {name}"))
}

fn position(library: &Group, name: &str) -> usize {
    library.items.iter().position(|item| matches!(item, Item::Group(group) if group.kind == "cell" && group.name() == Some(name))).unwrap()
}

/// The judgement of one copy of the tt set, changed by `change`, in its own folder.
fn judged(name: &str, change: impl FnOnce(&mut Group)) -> Judgement {
    let dir = scratch(name);
    let mut tree = tt_set();
    change(&mut tree);
    let lib = write_set(&dir, TT_SET, &tree);
    judge(&lib, &sources(&committed(&TT_SOURCES)), &dir.join("build")).unwrap()
}

/// A failing judgement whose differences are exactly the expected ones, each found whole.
fn fails_with(judgement: &Judgement, expected: &[&str]) {
    assert!(!judgement.passed());
    let differences = judgement.differences();
    assert_eq!(differences.len(), expected.len(), "{differences:#?}");
    for needle in expected {
        assert!(differences.iter().any(|difference| difference == needle), "'{needle}' not in {differences:#?}");
    }
    assert!(judgement.result().starts_with("fail, "), "{}", judgement.result());
}

/// Changes the last digit of the first entry of a comma-separated row and returns both entries.
fn nudge(row: &mut Value) -> (String, String) {
    let entries: Vec<&str> = row.text.split(", ").collect();
    let old = entries[0].to_string();
    let last = old.chars().last().unwrap();
    let new = format!("{}{}", &old[..old.len() - 1], if last == '1' { '2' } else { '1' });
    row.text = row.text.replacen(&old, &new, 1);
    (old, new)
}

// the good sets

fn good(set: &str, inputs: &[(&str, Option<&str>)], name: &str) {
    let dir = scratch(name);
    let inputs = committed(inputs);
    let lib = write_set(&dir, set, &merge(&inputs, set));
    let report = dir.join(format!("merged_set.{}.md", set.trim_start_matches("scaledlib_hd__")));
    let mut command = Command::new(BIN);
    command.args(["check", "merged", "--lib", lib.to_str().unwrap(), "--build", dir.join("build").to_str().unwrap()]);
    command.args(["--report", report.to_str().unwrap(), "--source"]);
    for (path, suffix) in &inputs {
        let mut argument = path.display().to_string();
        if let Some(suffix) = suffix {
            argument.push(':');
            argument.push_str(suffix);
        }
        command.arg(argument);
    }
    let output = command.output().expect("scaledlib could not be started");
    let printed = printed(&output);
    assert!(output.status.success(), "{printed}");

    // six cells from each of three sources, the twelve of the aged ones renamed
    let verdict = format!(
        "merged set {set}.lib: pass, 18 cells from 3 sources, 12 renamed with dont_use : true, 12 with their ageing attributes; OpenSTA and Yosys read it with no warning"
    );
    assert!(printed.lines().any(|line| line == verdict), "{printed}");
    let rows: Vec<&str> = printed.lines().filter(|line| line.starts_with("| sky130_fd_sc_hd__")).collect();
    assert_eq!(rows.len(), 18, "{printed}");
    assert_eq!(rows.iter().filter(|row| row.contains(" | yes | true | 6 of 6 | pass |")).count(), 12, "{printed}");
    assert_eq!(rows.iter().filter(|row| row.contains(" | no | none | none | pass |")).count(), 6, "{printed}");
    assert!(printed.contains("| OpenSTA | read_liberty | pass |") && printed.contains("| Yosys | read_liberty -lib | pass |"));

    // the report, stamped with the sha256 of the file as sha256sum gives it
    let written = std::fs::read_to_string(&report).unwrap();
    let stamp = reports::parse(&written).unwrap();
    let sum = Command::new("sha256sum").arg(&lib).output().unwrap();
    let sum = String::from_utf8(sum.stdout).unwrap();
    assert_eq!(stamp.library, format!("{set}.lib"));
    assert_eq!(stamp.sha256, sum.split_whitespace().next().unwrap());
    assert_eq!(stamp.outcome, Outcome::Pass);
    assert_eq!(stamp.cells.len(), 18);
    assert!(stamp.cells.contains(&format!("{EINVN}_{}", inputs[2].1.as_deref().unwrap())));
    assert!(written.starts_with(&format!("# Merged set against its sources at {}\n", set.trim_start_matches("scaledlib_hd__"))));
}

#[test]
fn tt_set_built_by_the_rules_passes() {
    good(TT_SET, &TT_SOURCES, "good-tt");
}

#[test]
fn ss_set_built_by_the_rules_passes() {
    good(SS_SET, &SS_SOURCES, "good-ss");
}

// cells

#[test]
fn table_value_changed_in_a_renamed_cell_fails() {
    let mut change = (String::new(), String::new());
    let mut template = String::new();
    let judgement = judged("table-value", |tree| {
        let pin = cell_mut(tree, EINVN_3Y).group_mut("pin", "Z").unwrap();
        let timing = pin.items.iter_mut().find_map(|item| match item {
            Item::Group(group) if group.kind == "timing" => Some(group),
            _ => None,
        });
        let table = timing.unwrap().items.iter_mut().find_map(|item| match item {
            Item::Group(group) if group.kind == "cell_fall" => Some(group),
            _ => None,
        });
        let table = table.unwrap();
        template = table.name().unwrap().to_string();
        let Some(Item::Complex { values, .. }) = table.items.iter_mut().find(|item| matches!(item, Item::Complex { name, .. } if name == "values")) else {
            panic!("no values");
        };
        change = nudge(&mut values[0]);
    });
    let (old, new) = change;
    assert_ne!(old, new);
    let expected = format!(
        "cell {EINVN_3Y}: pin(\"Z\")/timing()/cell_fall(\"{template}\")/values() row 1 entry 1 is {new} in the merged library and {old} in scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib"
    );
    fails_with(&judgement, &[&expected]);
}

#[test]
fn aged_cell_with_the_tables_of_the_other_ageing_fails() {
    // the mixed timed path does not tell the two ageings of one base apart, so this check must
    let judgement = judged("other-ageing", |tree| {
        let three_years: Vec<Group> = cell_mut(tree, EINVN_3Y).groups("pin").cloned().collect();
        let ten_years = cell_mut(tree, EINVN_10Y);
        for item in ten_years.items.iter_mut() {
            if let Item::Group(pin) = item
                && pin.kind == "pin"
            {
                *pin = three_years.iter().find(|other| other.name() == pin.name()).unwrap().clone();
            }
        }
    });
    assert!(!judgement.passed());
    let differences = judgement.differences();
    assert!(!differences.is_empty());
    assert!(
        differences.iter().all(|difference| difference.starts_with(&format!("cell {EINVN_10Y}: pin("))
            && difference.contains("in scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib")),
        "{differences:#?}"
    );
}

/// The aged tt source with einvn_1's VPWR on voltage KAPWR, declared in its header, and the
/// voltage_map item it declares.
fn kapwr_source(dir: &Path) -> (PathBuf, Item) {
    let mut library = parse_file(&root(TT_SOURCES[2].0)).unwrap();
    let declared = Item::Complex { name: "voltage_map".into(), values: vec![Value::quoted("KAPWR"), Value::bare("1.8000000000")] };
    let at = library.items.iter().position(|item| matches!(item, Item::Complex { name, .. } if name == "voltage_map")).unwrap();
    library.items.insert(at, declared.clone());
    let cell = cell_mut(&mut library, EINVN);
    let Some(Item::Group(power)) = cell.items.iter_mut().find(|item| matches!(item, Item::Group(group) if group.kind == "pg_pin" && group.name() == Some("VPWR"))) else {
        panic!("no pg_pin VPWR");
    };
    for item in power.items.iter_mut() {
        if let Item::Simple { name, value } = item
            && name == "voltage_name"
        {
            *value = Value::quoted("KAPWR");
        }
    }
    let path = dir.join("scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib");
    std::fs::write(&path, write_library(&library)).unwrap();
    (path, declared)
}

#[test]
fn a_voltage_carried_from_the_source_that_names_it_passes_and_no_other() {
    for (case, carried) in [("carried", Some("1.8000000000")), ("dropped", None), ("changed", Some("1.6000000000"))] {
        let dir = scratch(&format!("kapwr-{case}"));
        let (aged, declared) = kapwr_source(&dir);
        let inputs = vec![(root(TT_SOURCES[0].0), None), (aged, Some("nbti10y_sp50".to_string()))];
        let mut tree = merge(&inputs, TT_SET);
        if let Some(volts) = carried {
            let Item::Complex { name, mut values } = declared.clone() else { unreachable!() };
            values[1] = Value::bare(volts);
            let at = tree.items.iter().rposition(|item| matches!(item, Item::Complex { name, .. } if name == "voltage_map")).unwrap() + 1;
            tree.items.insert(at, Item::Complex { name, values });
        }
        let lib = write_set(&dir, TT_SET, &tree);
        let judgement = judge(&lib, &sources(&inputs), &dir.join("build")).unwrap();
        match case {
            "carried" => assert!(judgement.passed(), "{:#?}", judgement.differences()),
            "dropped" => fails_with(&judgement, &[&format!("header: cell {EINVN_10Y} names voltage_name KAPWR, which the merged header does not declare")]),
            _ => {
                assert!(!judgement.passed());
                assert!(judgement.differences().iter().any(|difference| difference.contains("KAPWR")), "{:#?}", judgement.differences());
            }
        }
    }
}

#[test]
fn a_cell_naming_a_voltage_the_header_lacks_fails() {
    let judgement = judged("undeclared-voltage", |tree| {
        let cell = cell_mut(tree, EINVN_10Y);
        let Some(Item::Group(power)) = cell.items.iter_mut().find(|item| matches!(item, Item::Group(group) if group.kind == "pg_pin" && group.name() == Some("VPWR"))) else {
            panic!("no pg_pin VPWR");
        };
        for item in power.items.iter_mut() {
            if let Item::Simple { name, value } = item
                && name == "voltage_name"
            {
                *value = Value::quoted("KAPWR");
            }
        }
    });
    assert!(!judgement.passed());
    let differences = judgement.differences();
    assert!(
        differences.iter().any(|difference| difference == &format!("header: cell {EINVN_10Y} names voltage_name KAPWR, which the merged header does not declare")),
        "{differences:#?}"
    );
}

#[test]
fn renamed_cell_without_dont_use_fails() {
    let judgement = judged("no-dont-use", |tree| {
        cell_mut(tree, EINVN_10Y).items.retain(|item| !matches!(item, Item::Simple { name, .. } if name == "dont_use"));
    });
    fails_with(&judgement, &[&format!("cell {EINVN_10Y}: a renamed cell must carry dont_use : true right after its area, and this one does not")]);
}

#[test]
fn dont_use_on_a_fresh_cell_fails() {
    let judgement = judged("fresh-dont-use", |tree| insert_dont_use(cell_mut(tree, NOR3)));
    fails_with(&judgement, &[&format!("cell {NOR3}: dont_use : true is in the merged library and not in scaledlib_hd__tt_025C_1v80.lib")]);
}

#[test]
fn dont_use_false_fails() {
    let judgement = judged("dont-use-false", |tree| cell_mut(tree, NOR3_10Y).set_attr("dont_use", Value::bare("false")));
    fails_with(&judgement, &[&format!("cell {NOR3_10Y}: dont_use is false, and a renamed cell must carry dont_use : true")]);
}

#[test]
fn quoted_dont_use_fails() {
    let judgement = judged("dont-use-quoted", |tree| cell_mut(tree, NOR3_10Y).set_attr("dont_use", Value::quoted("true")));
    fails_with(&judgement, &[&format!("cell {NOR3_10Y}: dont_use is \"true\", and a renamed cell must carry dont_use : true")]);
}

#[test]
fn dont_use_away_from_the_area_fails() {
    let judgement = judged("dont-use-moved", |tree| {
        let cell = cell_mut(tree, NOR3_10Y);
        let at = cell.items.iter().position(|item| matches!(item, Item::Simple { name, .. } if name == "dont_use")).unwrap();
        let item = cell.items.remove(at);
        cell.items.push(item);
    });
    fails_with(
        &judgement,
        &[
            &format!("cell {NOR3_10Y}: a renamed cell must carry dont_use : true right after its area, and this one does not"),
            &format!("cell {NOR3_10Y}: dont_use : true is in the merged library and not in scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib"),
        ],
    );
}

#[test]
fn aged_cell_missing_an_ageing_attribute_fails() {
    let judgement = judged("missing-nbti", |tree| {
        cell_mut(tree, EINVN_3Y).items.retain(|item| !matches!(item, Item::Simple { name, .. } if name == "nbti_k"));
    });
    fails_with(&judgement, &[&format!("cell {EINVN_3Y}: nbti_k (0.001916227956 in scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib) is not in the merged library")]);
    let row = judgement.rows.iter().find(|row| row.cell == EINVN_3Y).unwrap();
    assert_eq!(row.ageing, "5 of 6");
}

#[test]
fn ageing_value_changed_fails() {
    let judgement = judged("nbti-value", |tree| cell_mut(tree, EINVN_10Y).set_attr("nbti_dvt_ref_mv", Value::bare("50.00000001")));
    fails_with(
        &judgement,
        &[&format!("cell {EINVN_10Y}: nbti_dvt_ref_mv is 50.00000001 in the merged library and 50.00000000 in scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib")],
    );
}

#[test]
fn ageing_attribute_moved_among_the_pins_fails() {
    let judgement = judged("nbti-moved", |tree| {
        let cell = cell_mut(tree, EINVN_3Y);
        let at = cell.items.iter().position(|item| matches!(item, Item::Simple { name, .. } if name == "nbti_years")).unwrap();
        let item = cell.items.remove(at);
        cell.items.push(item);
    });
    fails_with(&judgement, &[&format!("cell {EINVN_3Y}: nbti_signal_probability stands where scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib has nbti_years")]);
}

#[test]
fn ageing_attribute_on_a_fresh_cell_fails() {
    let judgement = judged("fresh-nbti", |tree| {
        let cell = cell_mut(tree, MUX2I);
        cell.items.insert(1, Item::Simple { name: "nbti_years".into(), value: Value::bare("10.00000000") });
    });
    fails_with(
        &judgement,
        &[&format!(
            "cell {MUX2I}: nbti_years is 10.00000000, and scaledlib_hd__tt_025C_1v80.lib is a fresh library, so its cells carry no ageing attribute"
        )],
    );
    assert_eq!(judgement.rows.iter().find(|row| row.cell == MUX2I).unwrap().ageing, "1 on a fresh cell");
}

#[test]
fn missing_cell_fails() {
    let judgement = judged("missing-cell", |tree| {
        let at = position(tree, MUX2I_3Y);
        tree.items.remove(at);
    });
    fails_with(&judgement, &[&format!("cell {MUX2I_3Y}: is not in the merged library")]);
}

#[test]
fn extra_cell_fails() {
    let judgement = judged("extra-cell", |tree| {
        let mut cell = tree.group("cell", NOR3).unwrap().clone();
        cell.args = vec![Value::quoted("sky130_fd_sc_hd__nor3_1_nbti10y_dc")];
        tree.items.push(Item::Group(cell));
    });
    fails_with(&judgement, &["cell sky130_fd_sc_hd__nor3_1_nbti10y_dc: stands in the merged library and comes from no source"]);
}

#[test]
fn repeated_cell_fails() {
    let judgement = judged("repeated-cell", |tree| {
        let cell = tree.group("cell", EINVN_3Y).unwrap().clone();
        tree.items.push(Item::Group(cell));
    });
    // OpenSTA keeps one of the two and Yosys replaces the first by the second, so both count one cell less
    fails_with(
        &judgement,
        &[
            &format!("cell {EINVN_3Y}: stands 2 times in the merged library"),
            "OpenSTA: read 18 cells, and the merged library holds 19",
            &format!("Yosys: 'Replacing existing blackbox module {EINVN_3Y}.'"),
        ],
    );
}

#[test]
fn swapped_cells_fail() {
    let judgement = judged("swapped", |tree| {
        let (first, second) = (position(tree, EINVN_3Y), position(tree, MUX2I_3Y));
        tree.items.swap(first, second);
    });
    fails_with(&judgement, &[&format!("cell {MUX2I_3Y}: stands at place 7 of the merged cells where the sources put {EINVN_3Y}")]);
}

// header

#[test]
fn unit_changed_in_the_header_fails() {
    let judgement = judged("time-unit", |tree| tree.set_attr("time_unit", Value::quoted("1ps")));
    fails_with(&judgement, &["header: time_unit is \"1ps\" in the merged library and \"1ns\" in scaledlib_hd__tt_025C_1v80.lib"]);
}

#[test]
fn capacitive_load_unit_changed_in_the_header_fails() {
    let judgement = judged("load-unit", |tree| {
        let Some(Item::Complex { values, .. }) = tree.items.iter_mut().find(|item| matches!(item, Item::Complex { name, .. } if name == "capacitive_load_unit")) else {
            panic!("no capacitive_load_unit");
        };
        values[1] = Value::quoted("ff");
    });
    fails_with(
        &judgement,
        &["header: capacitive_load_unit() value 2 is ff in the merged library and pf in scaledlib_hd__tt_025C_1v80.lib"],
    );
}

#[test]
fn header_attribute_added_fails() {
    let judgement = judged("header-added", |tree| tree.set_attr("default_max_transition", Value::bare("1.5")));
    fails_with(&judgement, &["header: default_max_transition : 1.5 is in the merged library and not in scaledlib_hd__tt_025C_1v80.lib"]);
}

#[test]
fn source_whose_unit_differs_fails_naming_both_files() {
    let dir = scratch("source-unit");
    let aged = dir.join("scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib");
    let text = std::fs::read_to_string(root(TT_SOURCES[1].0)).unwrap();
    std::fs::write(&aged, text.replacen("time_unit : \"1ns\";", "time_unit : \"1ps\";", 1)).unwrap();
    let inputs = vec![(root(TT_SOURCES[0].0), None), (aged, Some("nbti3y_sp50".to_string()))];
    let lib = write_set(&dir, TT_SET, &merge(&inputs, TT_SET));
    let judgement = judge(&lib, &sources(&inputs), &dir.join("build")).unwrap();
    fails_with(
        &judgement,
        &["header: time_unit is \"1ns\" in scaledlib_hd__tt_025C_1v80.lib and \"1ps\" in scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib"],
    );
}

#[test]
fn source_numbers_compare_as_numbers() {
    for (written, passes) in [("1.80", true), ("1.81", false)] {
        let dir = scratch(&format!("source-number-{written}"));
        let aged = dir.join("scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib");
        let text = std::fs::read_to_string(root(TT_SOURCES[1].0)).unwrap();
        std::fs::write(&aged, text.replacen("nom_voltage : 1.8000000000;", &format!("nom_voltage : {written};"), 1)).unwrap();
        let inputs = vec![(root(TT_SOURCES[0].0), None), (aged, Some("nbti3y_sp50".to_string()))];
        let lib = write_set(&dir, TT_SET, &merge(&inputs, TT_SET));
        let judgement = judge(&lib, &sources(&inputs), &dir.join("build")).unwrap();
        if passes {
            assert!(judgement.passed(), "{:#?}", judgement.differences());
        } else {
            fails_with(
                &judgement,
                &[&format!("header: nom_voltage is 1.8000000000 in scaledlib_hd__tt_025C_1v80.lib and {written} in scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib")],
            );
        }
    }
}

/// A template that the fresh tt library lacks and an aged one holds, of both aged libraries where
/// there is one, and the file name of each source library that holds it, to each of which the
/// merged copy is held.
fn aged_template() -> (String, Vec<String>) {
    let templates = |file: &str| -> Vec<String> {
        let library = parse_file(&root(file)).unwrap();
        library.groups("lu_table_template").filter_map(|group| group.name().map(str::to_string)).collect()
    };
    let [(fresh, _), (three_years, _), (ten_years, _)] = TT_SOURCES;
    let fresh = templates(fresh);
    let (three_years, ten_years) = (templates(three_years), templates(ten_years));
    let aged: Vec<&String> = three_years.iter().chain(&ten_years).filter(|name| !fresh.contains(name)).collect();
    let name = aged
        .iter()
        .find(|name| three_years.contains(name) && ten_years.contains(name))
        .or(aged.first())
        .map(|name| name.to_string())
        .expect("a template of an aged library alone");
    let holders = TT_SOURCES
        .iter()
        .filter(|(file, _)| templates(file).contains(&name))
        .map(|(file, _)| Path::new(file).file_name().unwrap().to_string_lossy().into_owned())
        .collect();
    (name, holders)
}

#[test]
fn template_changed_fails() {
    let (name, holders) = aged_template();
    let judgement = judged("template", |tree| {
        let template = tree.group_mut("lu_table_template", &name).unwrap();
        let Some(Item::Complex { values, .. }) = template.items.iter_mut().find(|item| matches!(item, Item::Complex { name, .. } if name == "index_1")) else {
            panic!("no index_1");
        };
        values[0].text = values[0].text.replacen("1.000000000", "1.000000001", 1);
    });
    let changed = format!("header: lu_table_template(\"{name}\")/index_1() entry 1 is 1.000000001 in the merged library and 1.000000000 in");
    let expected: Vec<String> = holders.iter().map(|file| format!("{changed} {file}")).collect();
    fails_with(&judgement, &expected.iter().map(String::as_str).collect::<Vec<_>>());
}

#[test]
fn template_missing_fails() {
    let (name, holders) = aged_template();
    let judgement = judged("template-missing", |tree| {
        let at = tree.items.iter().position(|item| matches!(item, Item::Group(group) if group.name() == Some(name.as_str()))).unwrap();
        tree.items.remove(at);
    });
    let differences = judgement.differences();
    assert!(!judgement.passed());
    let (sta, own): (Vec<&String>, Vec<&String>) = differences.iter().partition(|difference| difference.starts_with("OpenSTA: "));
    assert_eq!(own.len(), holders.len(), "{differences:#?}");

    // OpenSTA names every table of the merged set that uses the template
    let written = std::fs::read_to_string(Path::new(env!("CARGO_TARGET_TMPDIR")).join("merged/template-missing").join(format!("{TT_SET}.lib"))).unwrap();
    let tables: Vec<usize> = written.lines().enumerate().filter(|(_, line)| line.trim().ends_with(&format!(" (\"{name}\") {{"))).map(|(index, _)| index + 1).collect();
    assert!(!tables.is_empty());
    for line in tables {
        assert!(sta.iter().any(|found| found.contains(&format!(" line {line}, "))), "line {line}: {differences:#?}");
    }
    for file in &holders {
        let start = format!("header: lu_table_template(\"{name}\") of {file}, which its cell sky130_fd_sc_hd__");
        assert!(
            differences.iter().any(|difference| difference.starts_with(&start) && difference.ends_with(" uses, is not in the merged library")),
            "{differences:#?}"
        );
    }
}

#[test]
fn template_that_no_cell_uses_fails() {
    // a ten-year library with one template more, which none of its cells uses, carried all the same
    let dir = scratch("template-unused");
    let mut aged = parse_file(&root(TT_SOURCES[2].0)).unwrap();
    let mut template = aged.group("lu_table_template", "delay_template_7x7").unwrap().clone();
    template.args = vec![Value::quoted("delay_template_unused")];
    let at = position(&aged, EINVN);
    aged.items.insert(at, Item::Group(template.clone()));
    let source = dir.join("scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib");
    std::fs::write(&source, write_library(&aged)).unwrap();
    let mut inputs = committed(&TT_SOURCES);
    inputs[2].0 = source;

    let mut tree = merge(&inputs, TT_SET);
    let at = position(&tree, EINVN);
    tree.items.insert(at, Item::Group(template.clone()));
    let lib = write_set(&dir, TT_SET, &tree);
    let judgement = judge(&lib, &sources(&inputs), &dir.join("build")).unwrap();
    fails_with(
        &judgement,
        &["header: lu_table_template(\"delay_template_unused\") of scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib is carried, and no merged cell from there uses it"],
    );

    // one of no source
    template.args = vec![Value::quoted("delay_template_stray")];
    tree.items.insert(at, Item::Group(template));
    let lib = write_set(&dir, TT_SET, &tree);
    let judgement = judge(&lib, &sources(&inputs), &dir.join("build")).unwrap();
    let stray = "header: group lu_table_template(\"delay_template_stray\") is in the merged library and in neither the first header nor another source's templates";
    assert!(judgement.differences().contains(&stray.to_string()), "{:#?}", judgement.differences());
}

#[test]
fn define_missing_fails() {
    let judgement = judged("define-missing", |tree| {
        tree.items.retain(|item| !matches!(item, Item::Define(values) if values[0].text == "nbti_k"));
    });
    fails_with(&judgement, &["header: define(nbti_k,cell,float) of scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib is not in the merged library"]);
}

#[test]
fn define_of_another_type_fails() {
    let judgement = judged("define-type", |tree| {
        for item in &mut tree.items {
            if let Item::Define(values) = item
                && values[0].text == "nbti_years"
            {
                values[2] = Value::bare("string");
            }
        }
    });
    fails_with(&judgement, &["header: define(nbti_years,cell,float) is define(nbti_years,cell,string) in the merged library"]);
}

#[test]
fn file_without_its_header_comment_fails() {
    let dir = scratch("no-comment");
    let lib = write_set(&dir, TT_SET, &tt_set());
    let text = std::fs::read_to_string(&lib).unwrap();
    std::fs::write(&lib, &text[text.find("library (").unwrap()..]).unwrap();
    let judgement = judge(&lib, &sources(&committed(&TT_SOURCES)), &dir.join("build")).unwrap();
    fails_with(&judgement, &["header: the file opens with no comment ahead of its library group"]);
}

#[test]
fn library_named_otherwise_fails() {
    let judgement = judged("named", |tree| tree.args = vec![Value::quoted("scaledlib_hd__tt_025C_1v80")]);
    fails_with(&judgement, &[&format!("header: the library is named (\"scaledlib_hd__tt_025C_1v80\"), and its file stem is {TT_SET}")]);
}

#[test]
fn two_sources_under_one_suffix_fail() {
    let dir = scratch("one-suffix");
    let mut inputs = committed(&TT_SOURCES);
    let lib = write_set(&dir, TT_SET, &merge(&inputs, TT_SET));
    inputs[2].1 = Some("nbti3y_sp50".to_string());
    let judgement = judge(&lib, &sources(&inputs), &dir.join("build")).unwrap();
    let differences = judgement.differences();
    assert!(!judgement.passed());
    assert!(
        differences.contains(&format!(
            "header: cell {EINVN_3Y} would come from both scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib:nbti3y_sp50 and scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib:nbti3y_sp50"
        )),
        "{differences:#?}"
    );
}

// files

fn check(lib: &Path, sources: &[String], build: &Path, report: &Path) -> Output {
    Command::new(BIN)
        .args(["check", "merged", "--lib", lib.to_str().unwrap(), "--build", build.to_str().unwrap()])
        .args(["--report", report.to_str().unwrap(), "--source"])
        .args(sources)
        .env("RUST_BACKTRACE", "0")
        .output()
        .expect("scaledlib could not be started")
}

fn tt_arguments() -> Vec<String> {
    committed(&TT_SOURCES)
        .iter()
        .map(|(path, suffix)| match suffix {
            Some(suffix) => format!("{}:{suffix}", path.display()),
            None => path.display().to_string(),
        })
        .collect()
}

/// Runs the check over an earlier report, which must fail, leave no report and name `file`.
fn refused(dir: &Path, lib: &Path, arguments: &[String], file: &Path) -> String {
    let report = dir.join("merged_set.md");
    std::fs::write(&report, "an earlier report").unwrap();
    let output = check(lib, arguments, &dir.join("build"), &report);
    let printed = printed(&output);
    assert!(!output.status.success(), "{printed}");
    assert!(!report.exists(), "{printed}");
    assert!(printed.contains(&file.display().to_string()), "{printed}");
    printed
}

#[test]
fn garbled_merged_file_fails_naming_it_and_writes_no_report() {
    let dir = scratch("garbled");
    let lib = write_set(&dir, TT_SET, &tt_set());
    let text = std::fs::read_to_string(&lib).unwrap();
    std::fs::write(&lib, text.replacen("        area : 6.256000000;\n", "        area : 6.256000000\n        }}\n", 1)).unwrap();
    let printed = refused(&dir, &lib, &tt_arguments(), &lib);
    assert!(printed.contains("cannot read the merged library") && printed.contains(&format!("{}:", lib.display())), "{printed}");
}

#[test]
fn missing_merged_file_fails_naming_it() {
    let dir = scratch("missing-merged");
    let lib = dir.join(format!("{TT_SET}.lib"));
    let printed = refused(&dir, &lib, &tt_arguments(), &lib);
    assert!(printed.contains(&format!("cannot read Liberty {}", lib.display())), "{printed}");
}

#[test]
fn missing_source_fails_naming_it() {
    let dir = scratch("missing-source");
    let lib = write_set(&dir, TT_SET, &tt_set());
    let mut arguments = tt_arguments();
    let absent = dir.join("scaledlib_hd__tt_025C_1v80_nbti5y_sp50.lib");
    arguments.push(format!("{}:nbti5y_sp50", absent.display()));
    let printed = refused(&dir, &lib, &arguments, &absent);
    assert!(printed.contains("cannot read a source library") && printed.contains(&format!("cannot read Liberty {}", absent.display())), "{printed}");
}

#[test]
fn garbled_source_fails_naming_it() {
    let dir = scratch("garbled-source");
    let lib = write_set(&dir, TT_SET, &tt_set());
    let source = dir.join("scaledlib_hd__tt_025C_1v80.lib");
    let text = std::fs::read_to_string(root(TT_SOURCES[0].0)).unwrap();
    std::fs::write(&source, text.replacen("    time_unit : \"1ns\";\n", "    time_unit : \"1ns\n", 1)).unwrap();
    let mut arguments = tt_arguments();
    arguments[0] = source.display().to_string();
    let printed = refused(&dir, &lib, &arguments, &source);
    assert!(printed.contains(&format!("{}:", source.display())) && printed.contains("cannot read a source library"), "{printed}");
}

#[test]
fn failing_set_writes_its_report_with_each_difference() {
    let dir = scratch("failing-report");
    let mut tree = tt_set();
    cell_mut(&mut tree, EINVN_10Y).set_attr("nbti_years", Value::bare("3.000000000"));
    let lib = write_set(&dir, TT_SET, &tree);
    let report = dir.join("merged_set.md");
    let output = check(&lib, &tt_arguments(), &dir.join("build"), &report);
    let printed = printed(&output);
    assert!(!output.status.success(), "{printed}");
    let difference = format!("cell {EINVN_10Y}: nbti_years is 3.000000000 in the merged library and 10.00000000 in scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib");
    assert!(printed.contains(&difference), "{printed}");
    let written = std::fs::read_to_string(&report).unwrap();
    let stamp = reports::parse(&written).unwrap();
    assert_eq!(stamp.outcome, Outcome::Fail);
    assert!(written.contains(&format!("- {difference}\n")), "{written}");
    assert!(written.contains(&format!("| {EINVN_10Y} | scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib:nbti10y_sp50 | yes | true | 5 of 6 | fail (1) |")), "{written}");
}

#[test]
fn source_arguments_are_read_with_their_suffix() {
    let source: Source = "lib/a.lib:nbti3y_sp50".parse().unwrap();
    assert_eq!(source, Source { path: "lib/a.lib".into(), suffix: Some("nbti3y_sp50".into()) });
    assert_eq!(source.merged_name(EINVN), EINVN_3Y);
    let plain: Source = "lib/a.lib".parse().unwrap();
    assert_eq!(plain.suffix, None);
    let folder: Source = "runs:1/a.lib".parse().unwrap();
    assert_eq!(folder, Source { path: "runs:1/a.lib".into(), suffix: None });
    for wrong in ["lib/a.lib:", "lib/a.lib:nbti-3y", ":nbti3y", "lib/a.lib:nbti 3y"] {
        assert!(wrong.parse::<Source>().is_err(), "{wrong}");
    }
}

// tools, each on a fault that the source carries too, so that the tool alone can find it

/// The tt set built from a fresh library edited by `edit`, with the aged sources as committed.
fn judged_with_fresh(name: &str, edit: impl Fn(&str) -> String) -> Judgement {
    let dir = scratch(name);
    let fresh = dir.join("scaledlib_hd__tt_025C_1v80.lib");
    let text = std::fs::read_to_string(root(TT_SOURCES[0].0)).unwrap();
    let edited = edit(&text);
    assert_ne!(edited, text);
    std::fs::write(&fresh, edited).unwrap();
    let mut inputs = committed(&TT_SOURCES);
    inputs[0].0 = fresh;
    let lib = write_set(&dir, TT_SET, &merge(&inputs, TT_SET));
    judge(&lib, &sources(&inputs), &dir.join("build")).unwrap()
}

fn only_tool_fails(judgement: &Judgement, tool: &str) -> Vec<String> {
    assert!(!judgement.passed());
    assert!(judgement.header.is_empty(), "{:?}", judgement.header);
    assert!(judgement.rows.iter().all(|row| row.differences.is_empty()));
    for other in &judgement.tools {
        if other.tool != tool {
            assert!(other.problems.is_empty(), "{}: {:?}", other.tool, other.problems);
        }
    }
    judgement.tools.iter().find(|read| read.tool == tool).unwrap().problems.clone()
}

#[test]
fn attribute_that_opensta_warns_about_fails() {
    let judgement = judged_with_fresh("opensta-warning", |text| {
        text.replacen("timing_sense : \"negative_unate\";", "timing_sense : \"falling_unate\";", 1)
    });
    let problems = only_tool_fails(&judgement, "OpenSTA");
    assert_eq!(problems.len(), 1, "{problems:?}");
    assert!(problems[0].starts_with("'Warning ") && problems[0].ends_with("unknown timing_sense falling_unate.'"), "{problems:?}");
    assert!(judgement.result().contains("OpenSTA: 'Warning"), "{}", judgement.result());
}

#[test]
fn pin_that_yosys_refuses_fails() {
    let judgement = judged_with_fresh("yosys-error", |text| text.replacen("            direction : \"input\";\n", "", 1));
    let problems = only_tool_fails(&judgement, "Yosys");
    assert!(problems.iter().any(|problem| problem.starts_with("failed: ERROR: Missing or invalid direction for pin A on cell ")), "{problems:?}");
}

#[test]
fn opensta_crash_fails() {
    let judgement = judged_with_fresh("opensta-crash", |text| text.replacen("function : \"(!A)\";", "function : \"(!Q)\";", 1));
    let problems = only_tool_fails(&judgement, "OpenSTA");
    assert!(problems.contains(&"crashed on signal 11".to_string()), "{problems:?}");
    assert!(problems.contains(&"printed no cell count".to_string()), "{problems:?}");
}

#[test]
fn missing_tool_fails() {
    let dir = scratch("missing-tool");
    let lib = write_set(&dir, TT_SET, &tt_set());
    let path = dir.join("path");
    std::fs::create_dir_all(&path).unwrap();
    let yosys = String::from_utf8(Command::new("which").arg("yosys").output().unwrap().stdout).unwrap();
    std::os::unix::fs::symlink(yosys.trim(), path.join("yosys")).unwrap();
    let output = Command::new(BIN)
        .args(["check", "merged", "--lib", lib.to_str().unwrap(), "--build", dir.join("build").to_str().unwrap(), "--source"])
        .args(tt_arguments())
        .env("PATH", &path)
        .output()
        .unwrap();
    let printed = printed(&output);
    assert!(!output.status.success(), "{printed}");
    assert!(printed.contains("OpenSTA: could not be started (is sta on PATH?)"), "{printed}");
    assert!(printed.contains("| Yosys | read_liberty -lib | pass |"), "{printed}");
}

#[test]
fn tool_logs_hold_nothing_but_the_cell_count() {
    assert!(opensta_problems("cells 18\n", 18).is_empty());
    assert_eq!(opensta_problems("cells 17\n", 18), ["read 17 cells, and the merged library holds 18"]);
    assert_eq!(opensta_problems("Warning 1: x.lib line 3, odd.\ncells 18\n", 18), ["'Warning 1: x.lib line 3, odd.'"]);
    assert_eq!(opensta_problems("", 18), ["printed no cell count"]);
    assert_eq!(opensta_problems("cells 18\ncells 18\n", 18), ["printed 2 cell counts"]);
    assert_eq!(opensta_problems("cells eighteen\n", 18), ["'cells eighteen'", "printed no cell count"]);

    let clean = "\n-- Executing script file `read.ys' --\n\n1. Executing Liberty frontend: /x/y.lib\nImported 18 cell types from liberty file.\n";
    assert!(yosys_problems(clean, 18).is_empty());
    assert_eq!(yosys_problems(clean, 12), ["read 18 cells, and the merged library holds 12"]);
    let warned = clean.replace("Imported", "Warning: odd attribute.\nImported");
    assert_eq!(yosys_problems(&warned, 18), ["'Warning: odd attribute.'"]);
    assert_eq!(yosys_problems("Imported 18 cell types from liberty file.\nImported 18 cell types from liberty file.\n", 18), ["printed 2 cell counts"]);
    assert_eq!(yosys_problems("", 18), ["printed no cell count"]);
}
