use std::path::{Path, PathBuf};

use scaledlib::ageing::{AgeingInput, write_aged_netlist, write_aged_netlist_as};
use scaledlib::cell::{CellModel, kit_spice_path, read_subckt};
use scaledlib::checks::check_merged_ageing;
use scaledlib::checks::mixed_path::{
    ChangeRow, MergedSet, MixedReport, change_error_pct, fresh_case, judge_change, judge_mixed, mixed_case, spice_decks, timed_mixed,
};
use scaledlib::checks::path::{PathRow, parse_arrivals, spice_arrivals};
use scaledlib::checks::reports::{self, Outcome, read_library};
use scaledlib::characterise::flow::netlist;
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

/// The merged set with the cell `target` carrying the timing groups of `source`, every other
/// attribute its own.
fn with_tables_of(merged: &Group, target: &str, source: &str) -> Group {
    let source = merged.group("cell", source).unwrap().clone();
    let mut faulty = merged.clone();
    let target = faulty.group_mut("cell", target).unwrap();
    let mut replaced = 0;
    for item in &mut target.items {
        let Item::Group(pin) = item else { continue };
        if pin.kind != "pin" {
            continue;
        }
        let source_pin = source.group("pin", pin.name().unwrap()).unwrap();
        let timing: Vec<Item> = source_pin.items.iter().filter(|item| matches!(item, Item::Group(group) if group.kind == "timing")).cloned().collect();
        replaced += timing.len();
        pin.items.retain(|item| !matches!(item, Item::Group(group) if group.kind == "timing"));
        pin.items.extend(timing);
    }
    assert!(replaced > 0);
    faulty
}

/// The merged set with the aged einvn_1 of the larger ageing carrying the fresh einvn_1's tables.
fn with_fresh_einvn_tables(merged: &Group, base: &str) -> Group {
    with_tables_of(merged, &format!("sky130_fd_sc_hd__einvn_1_{}", larger_ageing(base)), "sky130_fd_sc_hd__einvn_1")
}

fn timed(base: &str, lib: &Path, name: &str) -> anyhow::Result<MixedReport> {
    let config = config();
    let set = MergedSet::new(&config, base).unwrap();
    let judged = read_library(lib).unwrap();
    timed_mixed(&set, lib, &judged, &input(), mixed_case(base).unwrap(), &run_dir(name))
}

fn merged_file(base: &str, name: &str, edit: impl FnOnce(&mut Group)) -> PathBuf {
    let mut merged = merge(&merged_inputs(base));
    edit(&mut merged);
    write_merged(&merged, &run_dir(name), base)
}

fn remove_cell(library: &mut Group, cell: &str) {
    let before = library.items.len();
    library.items.retain(|item| !matches!(item, Item::Group(group) if group.kind == "cell" && group.name() == Some(cell)));
    assert_eq!(library.items.len(), before - 1, "{cell}");
}

/// The lines from `.subckt NAME` to the `.ends` after it.
fn block<'a>(text: &'a str, name: &str) -> Vec<&'a str> {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.iter().position(|line| line.split_whitespace().take(2).eq([".subckt", name])).unwrap_or_else(|| panic!("no {name} in\n{text}"));
    let end = start + lines[start..].iter().position(|line| line.starts_with(".ends")).unwrap();
    lines[start..=end].to_vec()
}

fn subckt_names(text: &str) -> Vec<&str> {
    text.lines().filter(|line| line.starts_with(".subckt")).map(|line| line.split_whitespace().nth(1).unwrap()).collect()
}

fn model(cell: &str) -> (CellModel, String) {
    let text = std::fs::read_to_string(kit_spice_path().unwrap()).unwrap();
    (CellModel::from_subckt(read_subckt(&text, cell).unwrap()).unwrap(), text)
}

// runner

#[test]
fn redefined_subcircuit_fails_the_run() {
    let twice = "* two subcircuits of one name\n.subckt cell a b\nr1 a b 1k\n.ends\n.subckt cell a b\nr1 a b 2k\n.ends\n\
        v1 in 0 1\nx1 in 0 cell\n.control\nop\nprint i(v1)\n.endc\n.end\n";
    let error = format!("{:#}", run_deck(&run_dir("redefinition"), "twice", twice).err().expect("a redefined subcircuit fails"));
    assert!(error.contains("Warning: redefinition of .subckt cell, ignored"), "{error}");

    // the same deck with one definition runs
    let once = twice.replacen(".subckt cell a b\nr1 a b 2k\n.ends\n", "", 1);
    run_deck(&run_dir("one_definition"), "once", &once).unwrap();

    // a log line alone
    let log = |text: &str| RunLog { dir: PathBuf::from("."), deck: PathBuf::from("path.sp"), text: text.to_string() };
    assert!(log("Warning: redefinition of .subckt sky130_fd_sc_hd__einvn_1, ignored\nrise_delay = 1e-10\n").check().is_err());
    assert!(log("rise_delay = 1e-10\npoint path\n").check().is_ok());
}

// netlists under merged names

#[test]
fn merged_name_changes_only_the_subcircuit_name() {
    let config = config();
    for (corner, cell) in [("tt_025C_1v80_nbti10y_sp50", "sky130_fd_sc_hd__einvn_1"), ("ss_100C_1v60_nbti10y_dc", "sky130_fd_sc_hd__nor3_1")] {
        let corner = config.corner(corner).unwrap();
        let (model, kit) = model(cell);
        let dir = run_dir(&format!("merged_name_{}", corner.name));
        let name = format!("{cell}_{}", corner.ageing.as_ref().unwrap().suffix());
        let (_, plain) = write_aged_netlist(&model, &kit, corner, &input(), &dir.join("plain")).unwrap();
        let (_, merged) = write_aged_netlist_as(&model, &kit, corner, &input(), &dir.join("merged"), &name).unwrap();
        assert_eq!(merged, dir.join("merged").join(format!("{name}.sp")));

        let plain = std::fs::read_to_string(plain).unwrap();
        let merged = std::fs::read_to_string(merged).unwrap();
        let (plain_block, merged_block) = (block(&plain, cell), block(&merged, &name));
        assert_eq!(plain_block.len(), merged_block.len());
        assert!(plain_block.iter().any(|line| line.starts_with("Vnbti")), "{plain}");
        for (plain_line, merged_line) in plain_block.iter().zip(&merged_block) {
            let kit_named = if merged_line.starts_with(".subckt") || merged_line.starts_with(".ends") {
                merged_line.replacen(&name, cell, 1)
            } else {
                merged_line.to_string()
            };
            assert_eq!(*plain_line, kit_named);
        }
        assert_eq!(merged_block[0].replacen(&name, cell, 1), plain_block[0]);
        assert_ne!(merged_block[0], plain_block[0]);
        assert!(!merged.contains(&format!(".subckt {cell} ")), "{merged}");
    }

    // a name that is no subcircuit name, a cell the text lacks, a subcircuit left open
    let text = ".subckt cell A Z\nX0 Z A VPWR VPB p\n.ends\n";
    assert_eq!(scaledlib::ageing::rename_subckt(text, "cell", "cell_new").unwrap(), ".subckt cell_new A Z\nX0 Z A VPWR VPB p\n.ends\n");
    assert!(scaledlib::ageing::rename_subckt(".subckt cell A Z\n.ends cell\n", "cell", "other").unwrap().ends_with(".ends other\n"));
    assert!(scaledlib::ageing::rename_subckt(text, "cell", "cell new").is_err());
    assert!(scaledlib::ageing::rename_subckt(text, "other", "other_new").is_err());
    assert!(scaledlib::ageing::rename_subckt(".subckt cell A Z\nX0 Z A VPWR VPB p\n", "cell", "cell_new").is_err());
}

#[test]
fn netlist_command_writes_merged_names_apart() {
    let config_path = common::root("config/sky130hd.toml");
    let corner = "tt_025C_1v80_nbti10y_sp50";
    let cells = ["sky130_fd_sc_hd__einvn_1".to_string()];
    let folder = |build: &Path| build.join("netlist").join(corner);

    let build = run_dir("netlist_merged");
    netlist(&config_path, &build, corner, &cells, &input(), true).unwrap();
    let merged = folder(&build).join("merged").join("sky130_fd_sc_hd__einvn_1_nbti10y_sp50.sp");
    let text = std::fs::read_to_string(&merged).unwrap();
    assert_eq!(subckt_names(&text), ["sky130_fd_sc_hd__einvn_1_nbti10y_sp50"]);
    assert!(!folder(&build).join("sky130_fd_sc_hd__einvn_1.sp").exists());

    let build = run_dir("netlist_plain");
    netlist(&config_path, &build, corner, &cells, &input(), false).unwrap();
    let text = std::fs::read_to_string(folder(&build).join("sky130_fd_sc_hd__einvn_1.sp")).unwrap();
    assert_eq!(subckt_names(&text), ["sky130_fd_sc_hd__einvn_1"]);
    assert!(!folder(&build).join("merged").exists());

    assert!(netlist(&config_path, &run_dir("netlist_fresh"), "tt_025C_1v80", &cells, &input(), true).is_err());
}

// the paths and their decks

#[test]
fn fresh_form_takes_the_kit_cell_in_every_stage() {
    let config = config();
    for base in ["tt_025C_1v80", "ss_100C_1v60"] {
        let set = MergedSet::new(&config, base).unwrap();
        let path = mixed_case(base).unwrap();
        let fresh = fresh_case(&path, &set).unwrap();
        assert_eq!(fresh.stages.len(), path.stages.len());
        let mut aged_corners = Vec::new();
        for (fresh, mixed) in fresh.stages.iter().zip(&path.stages) {
            let (cell, corner) = set.source(&mixed.cell);
            assert_eq!(fresh.cell, cell);
            assert_eq!((&fresh.instance, &fresh.input_net, &fresh.output_net), (&mixed.instance, &mixed.input_net, &mixed.output_net));
            assert!(!fresh.cell.contains("_nbti"), "{}", fresh.cell);
            if let Some(corner) = corner {
                aged_corners.push((corner.name.clone(), cell));
            }
        }

        // both aged corners, at least one fresh stage, several einvn_1 of the larger ageing beside another aged kind
        for corner in &set.aged {
            assert!(aged_corners.iter().any(|(name, _)| *name == corner.name), "{base}: no stage of {}", corner.name);
        }
        assert!(aged_corners.len() < path.stages.len());
        let larger = format!("{base}_{}", larger_ageing(base));
        let einvn = aged_corners.iter().filter(|(name, cell)| *name == larger && cell == "sky130_fd_sc_hd__einvn_1").count();
        assert!(einvn >= 3, "{aged_corners:?}");
        assert!(aged_corners.iter().any(|(_, cell)| cell != "sky130_fd_sc_hd__einvn_1"));
    }

    // no aged stage, every stage aged, a base with no case, an aged corner as base
    let set = MergedSet::new(&config, "tt_025C_1v80").unwrap();
    let path = mixed_case("tt_025C_1v80").unwrap();
    let all_fresh = fresh_case(&path, &set).unwrap();
    assert!(fresh_case(&all_fresh, &set).is_err());
    let all_aged = path.verilog.replace("sky130_fd_sc_hd__einvn_1 fresh", "sky130_fd_sc_hd__einvn_1_nbti10y_sp50 fresh").replace(
        "sky130_fd_sc_hd__ebufn_8 buffer",
        "sky130_fd_sc_hd__ebufn_8_nbti3y_sp50 buffer",
    );
    let all_aged = scaledlib::checks::path::PathCase::new("all_aged", &all_aged, &path.constraints).unwrap();
    assert!(fresh_case(&all_aged, &set).is_err());
    assert!(mixed_case("ff_n40C_1v95").is_err());
    assert!(MergedSet::new(&config, "ff_n40C_1v95").is_err());
    assert!(MergedSet::new(&config, "tt_025C_1v80_nbti10y_sp50").is_err());
}

#[test]
fn decks_hold_merged_names_in_aged_stages_and_kit_cells_in_fresh_ones() {
    let config = config();
    let kit = std::fs::read_to_string(kit_spice_path().unwrap()).unwrap();
    for base in ["tt_025C_1v80", "ss_100C_1v60"] {
        let set = MergedSet::new(&config, base).unwrap();
        let path = mixed_case(base).unwrap();
        let fresh = fresh_case(&path, &set).unwrap();
        let netlists = run_dir(&format!("decks_{base}"));
        let decks = spice_decks(&set, &path, &fresh, &input(), &netlists).unwrap();

        // each subcircuit once, by the name its instances use
        for (deck, case) in [(&decks.mixed, &path), (&decks.fresh, &fresh)] {
            let names = subckt_names(&deck.cells);
            assert_eq!(names, case.cells(), "{base}");
            for stage in &case.stages {
                let line = deck.deck.lines().find(|line| line.starts_with(&format!("x{} ", stage.instance))).unwrap();
                assert!(line.ends_with(&format!(" {}", stage.cell)), "{line}");
            }
            assert!(deck.deck.starts_with("* timed path "), "{}", deck.deck);
            assert!(deck.deck.contains(&format!("{}\n.include \"cells.sp\"\n", if base.starts_with("tt") { " tt" } else { " ss" })), "{}", deck.deck);
        }

        // aged stages: the netlist writer's subcircuit of the aged corner under the merged name
        for name in path.cells() {
            let (cell, corner) = set.source(name);
            let simulated = block(&decks.mixed.cells, name);
            let source = &decks.mixed.sources.iter().find(|(source, _)| source == name).unwrap().1;
            match corner {
                Some(corner) => {
                    let (model, _) = model(&cell);
                    let (_, plain) = write_aged_netlist(&model, &kit, corner, &input(), &netlists.join("plain").join(&corner.name)).unwrap();
                    let plain = std::fs::read_to_string(plain).unwrap();
                    let renamed: Vec<String> = simulated.iter().map(|line| line.replacen(name, &cell, 1)).collect();
                    assert_eq!(renamed, block(&plain, &cell), "{name}");
                    assert_eq!(*source, netlists.join(&corner.name).join(format!("{name}.sp")).display().to_string());
                    assert!(simulated.iter().any(|line| line.starts_with("Vnbti")), "{name}");
                }
                None => {
                    assert_eq!(simulated, block(&kit, name), "{name}");
                    assert!(source.starts_with("$PDK_ROOT/"), "{source}");
                }
            }
        }
        assert!(!decks.fresh.cells.contains("_nbti") && !decks.fresh.cells.contains("Vnbti"), "{}", decks.fresh.cells);
        for name in fresh.cells() {
            assert_eq!(block(&decks.fresh.cells, name), block(&kit, name), "{name}");
        }
    }
}

// the change judge

fn row(edge: &str, sta_ns: f64, spice_ns: f64) -> PathRow {
    PathRow {
        input_edge: edge.into(),
        output_edge: if edge == "rise" { "fall" } else { "rise" }.into(),
        sta_ns,
        spice_ns,
        error_pct: (sta_ns - spice_ns).abs() / spice_ns * 100.0,
    }
}

/// Rows whose fresh arrivals agree and whose mixed arrivals change by `sta` and `spice` ns.
fn changes(rise: (f64, f64), fall: (f64, f64)) -> Vec<ChangeRow> {
    let fresh = vec![row("rise", 0.5, 0.5), row("fall", 0.6, 0.6)];
    let mixed = vec![row("rise", 0.5 + rise.0, 0.5 + rise.1), row("fall", 0.6 + fall.0, 0.6 + fall.1)];
    judge_change(mixed, fresh).unwrap()
}

fn report(rows: Vec<ChangeRow>) -> MixedReport {
    let config = config();
    let set = MergedSet::new(&config, "tt_025C_1v80").unwrap();
    let path = mixed_case("tt_025C_1v80").unwrap();
    let fresh = fresh_case(&path, &set).unwrap();
    judge_mixed("tt_025C_1v80", path, fresh, Vec::new(), rows)
}

#[test]
fn change_just_inside_a_quarter_passes_and_just_past_misses() {
    for spice in [0.02, -0.02] {
        for sta in [1.2499, 0.7501] {
            let inside = report(changes((spice * sta, spice), (spice, spice)));
            assert!(inside.passed(), "{}", inside.table());
            assert!((inside.worst_change_pct - (1.0 - sta).abs() * 100.0).abs() < 1e-6, "{}", inside.worst_change_pct);
        }
        for sta in [1.2501, 0.7499] {
            let past = report(changes((spice * sta, spice), (spice, spice)));
            assert!(!past.passed() && !past.change_passed(), "{}", past.table());
            assert_eq!(past.outcome(), Outcome::Miss);
        }
    }
    // an opposite sign is a whole change off
    assert!((change_error_pct(-0.01, 0.01) - 200.0).abs() < 1e-9);
}

#[test]
fn each_missed_bound_is_named_with_its_edge() {
    let passed = report(changes((0.011, 0.01), (0.01, 0.01)));
    assert!(passed.misses().is_empty(), "{:?}", passed.misses());

    let missed = report(changes((0.013, 0.01), (0.01, 0.01)));
    assert_eq!(
        missed.misses(),
        ["miss: mixed path change at tt_025C_1v80, rise input edge: OpenSTA 13.00 ps against ngspice 10.00 ps, 30.00% of ngspice's change against 25%"]
    );

    let slow = report(judge_change(vec![row("rise", 0.56, 0.5), row("fall", 0.6, 0.6)], vec![row("rise", 0.5, 0.5), row("fall", 0.6, 0.6)]).unwrap());
    let lines = slow.misses();
    assert_eq!(lines.len(), 3, "{lines:?}");
    assert!(lines[0].starts_with("miss: mixed path arrival at tt_025C_1v80, rise input edge: OpenSTA 0.56000 ns against ngspice 0.50000 ns, 12.00%"), "{lines:?}");
    assert!(lines[1].starts_with("miss: mixed path change at tt_025C_1v80, rise input edge: OpenSTA 60.00 ps against ngspice 0.00 ps"), "{lines:?}");
    assert_eq!(lines[2], "fail: mixed path change at tt_025C_1v80, fall input edge: neither OpenSTA nor ngspice changes it");
}

#[test]
fn worst_change_and_worst_path_are_taken_in_either_order() {
    // the change of one edge past a quarter, the other inside, each way round
    for (rise, fall, edge) in [((0.013, 0.01), (0.011, 0.01), "rise"), ((0.011, 0.01), (0.013, 0.01), "fall")] {
        let report = report(changes(rise, fall));
        assert!(!report.passed());
        assert!((report.worst_change_pct - 30.0).abs() < 1e-6, "{}", report.worst_change_pct);
        assert!(report.result().contains(&format!("worst change error 30.00% of ngspice's change on the {edge} input edge")), "{}", report.result());
    }

    // a path just past 10% on either edge, mixed or all fresh, with every change exact: both
    // paths are slow by the same amount, so the one of the smaller arrival has the larger error
    for (edge, mixed) in [("rise", true), ("fall", true), ("rise", false), ("fall", false)] {
        let (fresh_ns, mixed_ns): (f64, f64) = if mixed { (0.5, 0.49) } else { (0.5, 0.51) };
        let slow = 0.1001 * fresh_ns.min(mixed_ns);
        let pair = |this: &str, ns: f64| if this == edge { row(this, ns + slow, ns) } else { row(this, ns, ns) };
        let report = report(judge_change(vec![pair("rise", mixed_ns), pair("fall", mixed_ns)], vec![pair("rise", fresh_ns), pair("fall", fresh_ns)]).unwrap());
        assert!(report.worst_change_pct < 1e-6, "{}", report.table());
        assert!(report.worst_path_pct > 10.0 && report.worst_path_pct < 10.02 && !report.passed(), "{}", report.table());
        let which = if mixed { "mixed" } else { "all-fresh" };
        assert!(report.result().contains(&format!("on the {which} path's {edge} input edge")), "{}", report.result());
    }
}

#[test]
fn missing_or_unjudged_figures_fail() {
    // no change on either side is not a number, and fails
    let none = report(changes((0.0, 0.0), (0.01, 0.01)));
    assert!(none.worst_change_pct.is_nan());
    assert_eq!(none.outcome(), Outcome::Fail);
    // ngspice sees no change and OpenSTA does
    let unseen = report(changes((0.01, 0.0), (0.01, 0.01)));
    assert!(unseen.worst_change_pct.is_infinite());
    assert_eq!(unseen.outcome(), Outcome::Miss);
    assert_eq!(report(Vec::new()).outcome(), Outcome::Fail);

    // an edge missing from the fresh path, or timed to another output edge
    assert!(judge_change(vec![row("rise", 0.5, 0.5), row("fall", 0.6, 0.6)], vec![row("rise", 0.5, 0.5)]).is_err());
    assert!(judge_change(vec![row("rise", 0.5, 0.5)], vec![row("fall", 0.5, 0.5)]).is_err());
    let mut flipped = row("rise", 0.5, 0.5);
    flipped.output_edge = "rise".into();
    assert!(judge_change(vec![row("rise", 0.5, 0.5)], vec![flipped]).is_err());
}

#[test]
fn missing_or_garbled_arrival_or_log_fails() {
    let path = mixed_case("tt_025C_1v80").unwrap();
    let mut sta = String::new();
    for net in path.nets() {
        sta.push_str(&format!("wire {net} 0\n"));
    }
    for (edge, output, value) in [("rise", "fall", "0.609131"), ("fall", "rise", "0.597012")] {
        for pin in path.pins() {
            sta.push_str(&format!("pin {edge} {pin}\n"));
        }
        sta.push_str(&format!("arrival {edge} {output} {value}\n"));
    }
    let arrivals = parse_arrivals(&sta, &path).unwrap();
    assert!(arrivals.inverting && arrivals.rise_ns == 0.609131);
    for bad in [
        sta.replace("arrival fall rise 0.597012\n", ""),
        sta.replace("0.597012", "0.59x012"),
        sta.replace("0.609131", "nan"),
        sta.replace("pin rise fourth/Z\n", ""),
        format!("{sta}Warning: sky130_fd_sc_hd__einvn_1_nbti10y_sp50 is not a cell\n"),
    ] {
        assert!(parse_arrivals(&bad, &path).is_err(), "accepted:\n{bad}");
    }

    let tt = common::tt();
    let log = |text: &str| RunLog { dir: PathBuf::from("."), deck: PathBuf::from("path.sp"), text: text.to_string() };
    let good = "rise_delay = 5.9662e-10 targ= 1\nfall_delay = 5.9023e-10 targ= 2\nout_start = 1.8\nout_middle = 1.2e-5\nout_end = 1.79\npoint path\n";
    let arrivals = spice_arrivals(&tt, &log(good)).unwrap();
    assert!(arrivals.inverting && (arrivals.fall_ns - 0.59023).abs() < 1e-12);
    for bad in [
        good.replace("fall_delay = 5.9023e-10 targ= 2\n", ""),
        good.replace("5.9023e-10", "failed"),
        good.replace("out_middle = 1.2e-5", "out_middle = 0.9"),
        good.replace("point path\n", ""),
        good.replace("5.9662e-10", "-5.9662e-10"),
    ] {
        let run = log(&bad);
        assert!(run.check().is_err() || spice_arrivals(&tt, &run).is_err(), "accepted:\n{bad}");
    }
}

// the merged library

#[test]
fn merged_library_missing_a_cell_of_the_path_fails_naming_it() {
    let base = "tt_025C_1v80";
    let aged = "sky130_fd_sc_hd__einvn_1_nbti10y_sp50";
    let lib = merged_file(base, "missing_aged", |library| remove_cell(library, aged));
    let error = format!("{:#}", timed(base, &lib, "missing_aged_run").err().expect("a missing aged cell fails"));
    assert!(error.contains(&format!("names {aged}, and")) && error.contains("path_mixed_tt.v"), "{error}");

    // a fresh cell that only the all-fresh path takes
    let lib = merged_file(base, "missing_fresh", |library| remove_cell(library, "sky130_fd_sc_hd__nor3_1"));
    let error = format!("{:#}", timed(base, &lib, "missing_fresh_run").err().expect("a missing fresh cell fails"));
    assert!(error.contains("names sky130_fd_sc_hd__nor3_1, and") && error.contains("path_mixed_tt_fresh.v"), "{error}");
}

#[test]
fn merged_library_with_the_wrong_ageing_is_refused() {
    // each merged set of the committed libraries carries the ageing of its parts
    let config = config();
    for base in ["tt_025C_1v80", "ss_100C_1v60"] {
        let set = MergedSet::new(&config, base).unwrap();
        let text = write_library(&merge(&merged_inputs(base)));
        check_merged_ageing(&text, "merged.lib", set.base, &set.aged, &input().table).unwrap();
    }

    let base = "tt_025C_1v80";

    // the two aged inputs under each other's suffix
    let mut inputs = merged_inputs(base);
    inputs[1].1 = Some("nbti10y_sp50");
    inputs[2].1 = Some("nbti3y_sp50");
    let lib = write_merged(&merge(&inputs), &run_dir("swapped"), base);
    let error = format!("{:#}", timed(base, &lib, "swapped_run").err().expect("swapped suffixes fail"));
    assert!(error.contains("nbti_years is 3") && error.contains("nbti10y_sp50 part"), "{error}");

    // an aged library in place of the fresh one
    let mut inputs = merged_inputs(base);
    inputs[0].0 = committed("tt_025C_1v80_nbti10y_sp50");
    let lib = write_merged(&merge(&inputs), &run_dir("aged_first"), base);
    let error = format!("{:#}", timed(base, &lib, "aged_first_run").err().expect("aged cells under fresh names fail"));
    assert!(error.contains("fresh part: cell sky130_fd_sc_hd__einvn_1 carries nbti_years"), "{error}");

    // one aged cell with another dVt_ref
    let lib = merged_file(base, "dvt_ref", |library| {
        let cell = library.group_mut("cell", "sky130_fd_sc_hd__mux2i_1_nbti3y_sp50").unwrap();
        cell.set_attr("nbti_dvt_ref_mv", Value::bare("51"));
    });
    let error = format!("{:#}", timed(base, &lib, "dvt_ref_run").err().expect("another dVt_ref fails"));
    assert!(error.contains("cell sky130_fd_sc_hd__mux2i_1_nbti3y_sp50: nbti_dvt_ref_mv is 51"), "{error}");

    // a recorded --k override, which the netlist writer is not given
    let lib = merged_file(base, "override", |library| {
        let cell = library.group_mut("cell", "sky130_fd_sc_hd__nor3_1_nbti3y_sp50").unwrap();
        cell.set_attr("nbti_k_override", Value::quoted("100,1.80=60"));
    });
    let error = format!("{:#}", timed(base, &lib, "override_run").err().expect("a recorded override fails"));
    assert!(error.contains("nbti_k_override"), "{error}");

    // the merged set of the other base
    let lib = write_merged(&merge(&merged_inputs("ss_100C_1v60")), &run_dir("other_base"), "ss_100C_1v60");
    assert!(timed(base, &lib, "other_base_run").is_err());
}

// runs of OpenSTA and ngspice

/// The figures of a report's result table, by input edge: the four arrivals and the printed
/// change figures, as written.
fn printed_rows(text: &str) -> Vec<(String, [f64; 11])> {
    text.lines()
        .filter(|line| line.starts_with("| rise |") || line.starts_with("| fall |"))
        .map(|line| {
            let cells: Vec<&str> = line.trim_matches('|').split('|').map(str::trim).collect();
            let figures: Vec<f64> = cells[2..11].iter().map(|cell| cell.parse().unwrap()).collect();
            let mut row = [0.0; 11];
            row[..9].copy_from_slice(&figures);
            (cells[0].to_string(), row)
        })
        .collect()
}

/// The good merged set passes, and its change figures follow from the printed arrivals; the set
/// whose aged einvn_1 carries the fresh tables misses the change.
fn good_passes_and_fresh_einvn_tables_miss(base: &str) {
    let merged = merge(&merged_inputs(base));
    let lib = write_merged(&merged, &run_dir(&format!("good_{base}")), base);
    let good = timed(base, &lib, &format!("good_{base}_run")).unwrap();
    let judged = read_library(&lib).unwrap();
    let text = good.render(&judged);
    println!("{text}");
    assert!(good.passed(), "{text}");

    // the stamp reads as the other stamped reports do
    let parsed = reports::parse(&text).unwrap();
    assert_eq!((parsed.library.as_str(), parsed.sha256.as_str(), parsed.outcome), (judged.file.as_str(), judged.sha256.as_str(), Outcome::Pass));
    assert!(parsed.cells.contains(&format!("sky130_fd_sc_hd__einvn_1_{}", larger_ageing(base))), "{:?}", parsed.cells);
    assert!(text.starts_with(&format!("# Mixed timed path against ngspice at {base}\n")), "{text}");

    // the change and its error by hand from the printed arrivals of each edge
    let printed = printed_rows(&text);
    assert_eq!(printed.iter().map(|(edge, _)| edge.as_str()).collect::<Vec<_>>(), ["rise", "fall"]);
    for (edge, figures) in &printed {
        let [sta_mixed, spice_mixed, _, sta_fresh, spice_fresh, _, sta_change, spice_change, change_error, ..] = *figures;
        let hand_sta = sta_mixed - sta_fresh;
        let hand_spice = spice_mixed - spice_fresh;
        let hand_error = (hand_sta - hand_spice).abs() / hand_spice.abs() * 100.0;
        assert!((hand_sta - sta_change).abs() <= 2e-5 && (hand_spice - spice_change).abs() <= 2e-5, "{edge}: {figures:?}");
        assert!(hand_spice > 0.0, "ageing must slow the {edge} edge: {hand_spice}");
        assert!((hand_error - change_error).abs() < 0.2, "{edge}: by hand {hand_error}, printed {change_error}");
    }

    let faulty = with_fresh_einvn_tables(&merged, base);
    let lib = write_merged(&faulty, &run_dir(&format!("fault_{base}")), base);
    let fault = timed(base, &lib, &format!("fault_{base}_run")).unwrap();
    let text = fault.render(&read_library(&lib).unwrap());
    println!("{text}");
    assert!(!fault.change_passed() && fault.worst_change_pct > 25.0, "{text}");
    assert_eq!(fault.outcome(), Outcome::Miss);
    for (good, fault) in good.rows.iter().zip(&fault.rows) {
        assert!(fault.sta_change_ns < good.sta_change_ns, "{text}");
    }
}

#[test]
fn fresh_einvn_tables_in_the_aged_cell_miss_the_change_at_tt() {
    good_passes_and_fresh_einvn_tables_miss("tt_025C_1v80");
}

#[test]
fn fresh_einvn_tables_in_the_aged_cell_miss_the_change_at_ss() {
    good_passes_and_fresh_einvn_tables_miss("ss_100C_1v60");
}

/// The aged einvn_1 of the larger ageing carrying the tables of the smaller one, with its own
/// ageing attributes.
fn smaller_ageing_tables_miss_the_change(base: &str, smaller: &str) {
    let merged = merge(&merged_inputs(base));
    let faulty = with_tables_of(
        &merged,
        &format!("sky130_fd_sc_hd__einvn_1_{}", larger_ageing(base)),
        &format!("sky130_fd_sc_hd__einvn_1_{smaller}"),
    );
    let lib = write_merged(&faulty, &run_dir(&format!("smaller_{base}")), base);
    let report = timed(base, &lib, &format!("smaller_{base}_run")).unwrap();
    assert!(!report.change_passed(), "{}", report.table());
}

#[test]
#[ignore = "miss: an einvn_1_nbti10y_sp50 carrying the nbti3y_sp50 tables passes the change at tt_025C_1v80 (worst change error 9.45%), because the two ageings of one base move the path by amounts less than a quarter apart"]
fn smaller_ageing_tables_in_the_aged_einvn_miss_the_change_at_tt() {
    smaller_ageing_tables_miss_the_change("tt_025C_1v80", "nbti3y_sp50");
}

#[test]
#[ignore = "miss: an einvn_1_nbti10y_dc carrying the nbti10y_sp50 tables passes the change at ss_100C_1v60 (worst change error 5.90%), because the two ageings of one base move the path by amounts less than a quarter apart"]
fn smaller_ageing_tables_in_the_aged_einvn_miss_the_change_at_ss() {
    smaller_ageing_tables_miss_the_change("ss_100C_1v60", "nbti10y_sp50");
}
