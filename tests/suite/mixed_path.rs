use std::path::{Path, PathBuf};

use scaledlib::ageing::{AgeingInput, write_aged_netlist, write_aged_netlist_as};
use scaledlib::cell::{CellModel, kit_spice_path, read_subckt};
use scaledlib::checks::mixed_path::{
    ChangeRow, MergedSet, MixedReport, change_error_pct, fresh_case, judge_change, judge_mixed, mixed_case, spice_decks, timed_mixed,
};
use scaledlib::checks::path::{PathRow, parse_arrivals, spice_arrivals};
use scaledlib::checks::reports::{self, Outcome, read_library};
use scaledlib::config::Config;
use scaledlib::liberty::{Group, Item, Value, parse_file, write_library};
use scaledlib::sim::runner::{RunLog, run_deck};

use crate::common;

fn run_dir(name: &str) -> PathBuf {
    common::run_dir("mixed_path", name)
}

fn config() -> Config {
    Config::load(&common::root("config/sky130hd.toml")).unwrap()
}

fn input() -> AgeingInput {
    AgeingInput::load(&common::root("config/ageing.toml"), None).unwrap()
}

fn committed(corner: &str) -> PathBuf {
    common::root(&format!("lib/scaledlib_hd__{corner}.lib"))
}

/// The merged set of a base corner, made from the committed libraries as `scaledlib merge`
/// makes it: the first library's header, and each later library's cells renamed CELL_SUFFIX
/// with dont_use, their defines and the templates the first lacks.
fn merge(inputs: &[(PathBuf, Option<&str>)]) -> Group {
    let mut merged = parse_file(&inputs[0].0).unwrap();
    assert!(inputs[0].1.is_none());
    for (file, suffix) in &inputs[1..] {
        let suffix = suffix.expect("every later input takes a suffix");
        let library = parse_file(file).unwrap();
        for item in &library.items {
            let first_cell = merged.items.iter().position(|item| matches!(item, Item::Group(group) if group.kind == "cell"));
            match item {
                Item::Define(_) if !merged.items.contains(item) => {
                    let after = merged.items.iter().rposition(|item| matches!(item, Item::Define(_))).map_or(0, |at| at + 1);
                    merged.items.insert(after, item.clone());
                }
                Item::Group(template) if template.kind.ends_with("_template") => {
                    match merged.group(&template.kind, template.name().unwrap()) {
                        Some(known) => assert_eq!(known, template, "{} differs between the inputs", template.label()),
                        None => merged.items.insert(first_cell.unwrap(), item.clone()),
                    }
                }
                Item::Group(cell) if cell.kind == "cell" => {
                    let mut cell = cell.clone();
                    cell.args = vec![Value::quoted(&format!("{}_{suffix}", cell.name().unwrap()))];
                    cell.items.insert(0, Item::Simple { name: "dont_use".into(), value: Value::bare("true") });
                    merged.push_group(cell);
                }
                _ => {}
            }
        }
    }
    merged
}

fn merged_inputs(base: &str) -> Vec<(PathBuf, Option<&'static str>)> {
    let suffixes: &[&str] = match base {
        "tt_025C_1v80" => &["nbti3y_sp50", "nbti10y_sp50"],
        "ss_100C_1v60" => &["nbti10y_sp50", "nbti10y_dc"],
        _ => panic!("no merged set of {base}"),
    };
    let mut inputs = vec![(committed(base), None)];
    inputs.extend(suffixes.iter().map(|suffix| (committed(&format!("{base}_{suffix}")), Some(*suffix))));
    inputs
}

fn write_merged(library: &Group, dir: &Path, base: &str) -> PathBuf {
    std::fs::create_dir_all(dir).unwrap();
    let file = dir.join(format!("scaledlib_hd__{base}_nbti.lib"));
    std::fs::write(&file, write_library(library)).unwrap();
    file
}

/// The larger ageing of a base, whose einvn_1 stages the mixed path holds.
fn larger_ageing(base: &str) -> &'static str {
    if base.starts_with("tt") { "nbti10y_sp50" } else { "nbti10y_dc" }
}

/// The merged set with the aged einvn_1 of the larger ageing carrying the fresh einvn_1's timing
/// groups, every other attribute its own.
fn with_fresh_einvn_tables(merged: &Group, base: &str) -> Group {
    let fresh = merged.group("cell", "sky130_fd_sc_hd__einvn_1").unwrap().clone();
    let mut faulty = merged.clone();
    let aged = faulty.group_mut("cell", &format!("sky130_fd_sc_hd__einvn_1_{}", larger_ageing(base))).unwrap();
    let mut replaced = 0;
    for item in &mut aged.items {
        let Item::Group(pin) = item else { continue };
        if pin.kind != "pin" {
            continue;
        }
        let fresh_pin = fresh.group("pin", pin.name().unwrap()).unwrap();
        let timing: Vec<Item> = fresh_pin.items.iter().filter(|item| matches!(item, Item::Group(group) if group.kind == "timing")).cloned().collect();
        replaced += timing.len();
        pin.items.retain(|item| !matches!(item, Item::Group(group) if group.kind == "timing"));
        pin.items.extend(timing);
    }
    assert!(replaced > 0);
    faulty
}

fn timed(base: &str, lib: &Path, name: &str) -> anyhow::Result<MixedReport> {
    let config = config();
    let set = MergedSet::new(&config, base).unwrap();
    let judged = read_library(lib).unwrap();
    timed_mixed(&set, lib, &judged, &input(), mixed_case(base).unwrap(), &run_dir(name))
}

#[test]
#[ignore = "writes the merged sets for a run of the command"]
fn write_merged_sets() {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("merged");
    for base in ["tt_025C_1v80", "ss_100C_1v60"] {
        let merged = merge(&merged_inputs(base));
        println!("{}", write_merged(&merged, &dir, base).display());
        let faulty = with_fresh_einvn_tables(&merged, base);
        println!("{}", write_merged(&faulty, &dir.join("fault"), base).display());
    }
}
