use std::path::Path;

use scaledlib::ageing::{AgeingInput, AgeingTable, age_cell, write_aged_netlist};
use scaledlib::cell::{CellModel, read_kit_subckt};
use scaledlib::characterise::aged_netlist_dir;
use scaledlib::characterise::library::AGEING_ATTRIBUTES;
use scaledlib::checks::path::{AgedSubcircuits, path_case, spice_deck, timed_path};
use scaledlib::config::{Config, Corner};
use scaledlib::report::sweep_changes;

use crate::common::{run_dir, ss, ss_aged};

const BASE: &str = "cells = [\"sky130_fd_sc_hd__einvn_1\"]\n[[corner]]\nprocess = \"ss\"\nvdd = 1.6\ntemp = 100\n";

fn config(name: &str, ageing: &str) -> anyhow::Result<Config> {
    let dir = run_dir("aged_corners", &format!("config_{name}"));
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join("config.toml");
    std::fs::write(&path, format!("{BASE}name = \"{name}\"\n{ageing}")).unwrap();
    Config::load(&path)
}

fn input() -> AgeingInput {
    AgeingInput::load(Path::new("config/ageing.toml"), None).unwrap()
}

fn ageing() -> AgeingTable {
    input().table
}

fn model(cell: &str) -> (CellModel, String) {
    let subckt = read_kit_subckt(cell).unwrap();
    let text = std::fs::read_to_string(scaledlib::cell::kit_spice_path().unwrap()).unwrap();
    (CellModel::from_subckt(subckt).unwrap(), text)
}

#[test]
fn aged_names_follow_their_ageing() {
    let sp = "ageing = { years = 10, signal_probability = 0.5 }\n";
    let dc = "ageing = { years = 10, dc = true }\n";
    assert!(config("ss_100C_1v60_nbti10y_sp50", sp).is_ok());
    assert!(config("ss_100C_1v60_nbti10y_dc", dc).is_ok());
    assert!(config("ss_100C_1v60_nbti3y_sp50", "ageing = { years = 3, signal_probability = 0.5 }\n").is_ok());

    // name and ageing disagree, or ageing is incomplete
    for (name, ageing) in [
        ("ss_100C_1v60_nbti10y_sp50", dc),
        ("ss_100C_1v60_nbti10y_dc", sp),
        ("ss_100C_1v60_nbti3y_sp50", sp),
        ("ss_100C_1v60_nbti10y_sp25", sp),
        ("ss_100C_1v60_nbti10y_sp50", ""),
        ("ss_100C_1v60", sp),
        ("ss_100C_1v60_nbti10y_sp50", "ageing = { years = 10 }\n"),
        ("ss_100C_1v60_nbti10y_sp50", "ageing = { years = 10, signal_probability = 0.5, dc = true }\n"),
        ("ss_100C_1v60_nbti10y_sp150", "ageing = { years = 10, signal_probability = 1.5 }\n"),
        ("ss_100C_1v60_nbti0y_sp50", "ageing = { years = 0, signal_probability = 0.5 }\n"),
        ("ss_100C_1v60_nbti10y_sp50", "ageing = { years = 10, signal_probability = 0.5, stress = 1 }\n"),
    ] {
        assert!(config(name, ageing).is_err(), "{name} with {ageing}");
    }
}

#[test]
fn signal_probability_from_0_to_1() {
    let ageing = |probability: &str| format!("ageing = {{ years = 10, signal_probability = {probability} }}\n");
    assert!(config("ss_100C_1v60_nbti10y_sp0", &ageing("0.0")).is_ok());
    assert!(config("ss_100C_1v60_nbti10y_sp100", &ageing("1.0")).is_ok());
    for (name, probability) in [("ss_100C_1v60_nbti10y_sp101", "1.01"), ("ss_100C_1v60_nbti10y_sp-1", "-0.01")] {
        let error = format!("{:#}", config(name, &ageing(probability)).unwrap_err());
        assert!(error.contains(&format!("corner {name}: signal probability {probability} is outside 0 to 1")), "{error}");
    }
}

#[test]
fn project_corners_are_stressed_at_100c_and_1v80() {
    let config = Config::load(Path::new("config/sky130hd.toml")).unwrap();
    let aged: Vec<_> = config.corners.iter().filter(|corner| corner.is_aged()).collect();
    let names: Vec<&str> = aged.iter().map(|corner| corner.name.as_str()).collect();
    assert_eq!(
        names,
        ["tt_025C_1v80_nbti10y_sp50", "tt_025C_1v80_nbti3y_sp50", "ss_100C_1v60_nbti10y_sp50", "ss_100C_1v60_nbti10y_dc"]
    );
    for corner in aged {
        let ageing = corner.ageing.as_ref().unwrap();
        assert_eq!((ageing.stress_temp, ageing.stress_vdd), (100.0, 1.8), "{}", corner.name);
    }
}

#[test]
fn einvn_1_record_and_netlist_at_ss_aged() {
    let (model, text) = model("sky130_fd_sc_hd__einvn_1");
    let (record, netlist) = age_cell(&model, &text, &ss_aged(), &input().table, None).unwrap();
    assert_eq!(record.dvt_ref_mv, 50.0);
    assert!((record.k_volts - 1.916e-3).abs() < 1e-6, "{}", record.k_volts);
    let shifts: Vec<(&str, f64, f64)> = record.devices.iter().map(|d| (d.device.as_str(), d.alpha, d.shift_mv)).collect();
    assert_eq!(shifts.len(), 3);
    for ((device, alpha, shift), (name, hand_alpha, hand_shift)) in shifts.iter().zip([("X0", 0.375, 42.46), ("X1", 0.5, 44.54), ("X3", 0.5, 44.54)]) {
        assert_eq!(*device, name);
        assert_eq!(*alpha, hand_alpha, "{device}");
        assert!((shift - hand_shift).abs() < 0.01, "{device}: {shift}");
    }
    assert!(netlist.contains("Vnbti0 A_nbti0 A DC 0.042460"), "{netlist}");
    assert!(netlist.contains("* X0 pfet gate A: 42.46 mV"), "{netlist}");
    assert!(netlist.contains("dVt_ref 50 mV (from the ageing table)"), "{netlist}");
}

#[test]
fn k_override_reaches_shift_and_record() {
    let (model, text) = model("sky130_fd_sc_hd__nor3_1");
    let input = AgeingInput::load(Path::new("config/ageing.toml"), Some("100,1.80=60")).unwrap();
    let (record, _) = age_cell(&model, &text, &ss_aged(), &input.table, input.k_override.as_deref()).unwrap();
    assert_eq!(record.dvt_ref_mv, 60.0);
    let x2 = record.devices.iter().find(|d| d.device == "X2").unwrap();
    assert!((x2.shift_mv - 60.0 * 0.5_f64.powf(1.0 / 6.0)).abs() < 1e-9);
    assert!(record.corner_line().contains("overridden by --k 100,1.80=60"), "{}", record.corner_line());

    // an override of another row leaves the corner's shift alone
    let other = AgeingInput::load(Path::new("config/ageing.toml"), Some("25,1.80=30")).unwrap();
    let (record, _) = age_cell(&model, &text, &ss_aged(), &other.table, other.k_override.as_deref()).unwrap();
    assert_eq!(record.dvt_ref_mv, 50.0);
    assert_eq!(record.k_override, None);
    assert!(record.corner_line().contains("(from the ageing table)"), "{}", record.corner_line());
}

#[test]
fn stress_condition_without_a_row_is_refused() {
    let (model, text) = model("sky130_fd_sc_hd__einvn_1");
    let mut corner = ss_aged();
    corner.ageing.as_mut().unwrap().stress_vdd = 1.7;
    let error = format!("{:#}", age_cell(&model, &text, &corner, &input().table, None).unwrap_err());
    assert!(error.contains("100 C, 1.7 V") && error.contains("no row"), "{error}");
    assert!(age_cell(&model, &text, &ss(), &input().table, None).is_err());
}

#[test]
fn dc_stresses_every_pmos_to_the_reference_shift() {
    let (model, text) = model("sky130_fd_sc_hd__einvn_1");
    let mut corner = ss_aged();
    corner.name = "ss_100C_1v60_nbti10y_dc".into();
    let ageing = corner.ageing.as_mut().unwrap();
    ageing.signal_probability = None;
    ageing.dc = true;
    let (record, _) = age_cell(&model, &text, &corner, &input().table, None).unwrap();
    assert!(record.devices.iter().all(|d| d.alpha == 1.0 && (d.shift_mv - 50.0).abs() < 1e-9), "{record:?}");
}

#[test]
fn path_refuses_the_wrong_netlists() {
    let lib = ss().kit_liberty().unwrap();
    let build = run_dir("aged_corners", "path_build");
    let typed = Path::new("tests/cases/aged/ss_100C_1v60_nbti10y_sp50");
    let folder = |dir| Some(AgedSubcircuits { netlists: Some(dir), build: &build });
    assert!(timed_path(&ss_aged(), &lib, &ageing(), None, &run_dir("aged_corners", "path_none")).is_err());
    assert!(timed_path(&ss(), &lib, &ageing(), folder(typed), &run_dir("aged_corners", "path_fresh")).is_err());
    let defaults = Some(AgedSubcircuits { netlists: None, build: &build });
    assert!(timed_path(&ss(), &lib, &ageing(), defaults, &run_dir("aged_corners", "path_fresh_defaults")).is_err());

    // the kit's library is fresh, so an aged corner refuses it by its name
    let error = format!("{:#}", timed_path(&ss_aged(), &lib, &ageing(), folder(typed), &run_dir("aged_corners", "path_kit_lib")).err().expect("a fresh library fails"));
    assert!(error.contains("an aged library of corner ss_100C_1v60_nbti10y_sp50"), "{error}");

    // the folder lacks nor3_1, and an einvn_1 with other ports fails
    let path = path_case().unwrap();
    let dir = run_dir("aged_corners", "path_ports");
    std::fs::create_dir_all(&dir).unwrap();
    let error = format!("{:#}", spice_deck(&ss_aged(), &path, folder(&dir)).unwrap_err());
    assert!(error.contains("sky130_fd_sc_hd__einvn_1.sp"), "{error}");
    let einvn = std::fs::read_to_string(typed.join("sky130_fd_sc_hd__einvn_1.sp")).unwrap();
    std::fs::write(dir.join("sky130_fd_sc_hd__einvn_1.sp"), einvn.replace("VPWR Z\n", "VPWR\n")).unwrap();
    std::fs::write(dir.join("sky130_fd_sc_hd__nor3_1.sp"), "").unwrap();
    let error = format!("{:#}", spice_deck(&ss_aged(), &path, folder(&dir)).unwrap_err());
    assert!(error.contains("ports"), "{error}");
    std::fs::write(dir.join("sky130_fd_sc_hd__einvn_1.sp"), einvn).unwrap();
    let error = format!("{:#}", spice_deck(&ss_aged(), &path, folder(&dir)).unwrap_err());
    assert!(error.contains("sky130_fd_sc_hd__nor3_1.sp"), "{error}");
}

const PATH_CELLS: [&str; 4] = [
    "sky130_fd_sc_hd__einvn_1",
    "sky130_fd_sc_hd__nor3_1",
    "sky130_fd_sc_hd__mux2i_1",
    "sky130_fd_sc_hd__ebufn_8",
];

/// The lines from `.subckt CELL` to its `.ends`.
fn block<'a>(text: &'a str, cell: &str) -> &'a str {
    let start = text.find(&format!(".subckt {cell} ")).unwrap_or_else(|| panic!("no {cell} in\n{text}"));
    let end = start + text[start..].find(".ends").unwrap() + ".ends".len();
    &text[start..end]
}

/// The netlist writer's aged subcircuit of every cell of the path, in BUILD/netlist/CORNER/.
fn written_netlists(corner: &Corner, build: &Path) -> std::path::PathBuf {
    let dir = aged_netlist_dir(build, &corner.name);
    for cell in PATH_CELLS {
        let (model, text) = model(cell);
        write_aged_netlist(&model, &text, corner, &input(), &dir).unwrap();
    }
    dir
}

#[test]
fn aged_path_deck_holds_every_stage_aged_and_the_load() {
    let config = Config::load(Path::new("config/sky130hd.toml")).unwrap();
    let kit = std::fs::read_to_string(scaledlib::cell::kit_spice_path().unwrap()).unwrap();
    let path = path_case().unwrap();
    for corner in config.corners.iter().filter(|corner| corner.is_aged()) {
        let build = run_dir("aged_corners", &format!("path_deck_{}", corner.name));
        let written = written_netlists(corner, &build);
        let typed = Path::new("tests/cases/aged").join(&corner.name).join("sky130_fd_sc_hd__einvn_1.sp");

        // by default einvn_1 is the typed subcircuit and the others the netlist writer's; with a folder every cell is the folder's
        for (netlists, einvn) in [(None, typed.clone()), (Some(written.as_path()), written.join("sky130_fd_sc_hd__einvn_1.sp"))] {
            let deck = spice_deck(corner, &path, Some(AgedSubcircuits { netlists, build: &build })).unwrap();
            let title = format!("* timed path einvn_1, nor3_1, einvn_1, mux2i_1, ebufn_8 at {}\n", corner.name);
            assert!(deck.deck.starts_with(&title), "{}", deck.deck);
            assert!(deck.deck.contains(".include \"cells.sp\"\n"), "{}", deck.deck);
            for line in ["xfirst in ", "xmiddle n1 ", "xlast n2 ", "xmux 0 n3 vpwr ", "xbuffer n4 "] {
                assert_eq!(deck.deck.matches(&format!("\n{line}")).count(), 1, "{line} in\n{}", deck.deck);
            }
            assert_eq!(deck.deck.matches("cload").count(), 1, "{}", deck.deck);
            assert!(deck.deck.contains("cload out 0 0.02p\n"), "{}", deck.deck);

            assert_eq!(deck.cells.matches(".subckt").count(), 4, "{}", deck.cells);
            for cell in PATH_CELLS {
                let source = if cell == "sky130_fd_sc_hd__einvn_1" { einvn.clone() } else { written.join(format!("{cell}.sp")) };
                let file = std::fs::read_to_string(&source).unwrap();
                let simulated = block(&deck.cells, cell);
                assert_eq!(simulated.trim(), block(&file, cell).trim(), "{cell} at {}", corner.name);
                assert_ne!(simulated.trim(), block(&kit, cell).trim(), "{cell} at {} is the kit's", corner.name);
                assert!(simulated.lines().any(|line| line.starts_with('V') && line.contains(" DC ")), "{simulated}");
                assert!(deck.sources.contains(&(cell.to_string(), source.display().to_string())), "{:?}", deck.sources);
            }
        }
    }
}

#[test]
fn aged_path_within_the_bound_at_ss_aged() {
    let corner = ss_aged();
    let build = run_dir("aged_corners", "path_aged_build");
    written_netlists(&corner, &build);
    let lib = Path::new("lib/scaledlib_hd__ss_100C_1v60_nbti10y_sp50.lib");
    let aged = Some(AgedSubcircuits { netlists: None, build: &build });
    let report = timed_path(&corner, lib, &ageing(), aged, &run_dir("aged_corners", "path_aged")).unwrap();
    let table = report.table();
    println!("{table}");
    assert_eq!(report.path.stages.len(), 5);
    assert!(table.contains("external load 0.02 pF on out"), "{table}");
    assert!(table.contains("| sky130_fd_sc_hd__einvn_1 | tests/cases/aged/ss_100C_1v60_nbti10y_sp50/sky130_fd_sc_hd__einvn_1.sp |"), "{table}");
    assert!(report.passed(), "{table}");
}

#[test]
fn report_compares_external_loads() {
    let text = std::fs::read_to_string("tests/cases/fixed_points/hand_cell.json").unwrap();
    let result: scaledlib::characterise::CellResult = serde_json::from_str(&text).unwrap();
    let fresh = &result.sweeps[0];
    let mut aged = fresh.clone();
    for state in &mut aged.states {
        for row in &mut state.delay {
            for value in row.iter_mut() {
                *value *= 1.1;
            }
        }
    }
    let (delay, transition) = sweep_changes(fresh, &aged).unwrap();
    assert!((delay.median_pct - 10.0).abs() < 1e-9 && (delay.largest_pct - 10.0).abs() < 1e-9 && delay.largest_ns > 0.0, "{delay:?}");
    assert!(transition.median_pct.abs() < 1e-12, "{transition:?}");

    // an own capacitance moved with the index keeps the external loads; moved alone it does not
    let mut shifted = aged.clone();
    shifted.load_offset_pf += 0.001;
    assert!(sweep_changes(fresh, &shifted).is_err());
    for value in shifted.lattice_2.iter_mut().chain(shifted.grid_2.iter_mut()) {
        *value += 0.001;
    }
    assert!(sweep_changes(fresh, &shifted).is_ok());
}

#[test]
fn every_cell_is_aged_and_an_aged_cells_list_is_refused() {
    let dir = run_dir("aged_corners", "aged_cells");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join("config.toml");
    let corners = "[[corner]]\nname = \"ss_100C_1v60\"\nprocess = \"ss\"\nvdd = 1.6\ntemp = 100\n\
        [[corner]]\nname = \"ss_100C_1v60_nbti10y_sp50\"\nprocess = \"ss\"\nvdd = 1.6\ntemp = 100\n\
        ageing = { years = 10, signal_probability = 0.5 }\n";
    let cells = "cells = [\"sky130_fd_sc_hd__einvn_1\", \"sky130_fd_sc_hd__ebufn_8\"]\n";

    std::fs::write(&path, format!("{cells}{corners}")).unwrap();
    let config = Config::load(&path).unwrap();
    assert_eq!(config.chosen_cells("ss_100C_1v60_nbti10y_sp50", &[]).unwrap().len(), 2);
    let error = format!("{:#}", config.chosen_cells("ss_100C_1v60_nbti10y_sp50", &["sky130_fd_sc_hd__nor3_1".to_string()]).unwrap_err());
    assert!(error.contains("nor3_1 is not a configured cell"), "{error}");
    assert!(config.chosen_cells("ss_100C_1v60_nbti3y_sp50", &[]).is_err());

    std::fs::write(&path, format!("{cells}aged_cells = [\"sky130_fd_sc_hd__einvn_1\"]\n{corners}")).unwrap();
    let error = format!("{:#}", Config::load(&path).unwrap_err());
    assert!(error.contains("aged_cells"), "{error}");
}

/// The committed fresh library of tt_025C_1v80 under the name of the three-year corner, with no
/// ageing attributes and with the attributes of ten years on every cell.
fn renamed_libraries(dir: &Path) -> Vec<(&'static str, std::path::PathBuf)> {
    let fresh = std::fs::read_to_string("lib/scaledlib_hd__tt_025C_1v80.lib").unwrap();
    let header = "library (\"scaledlib_hd__tt_025C_1v80\") {\n";
    let renamed_header = "library (\"scaledlib_hd__tt_025C_1v80_nbti3y_sp50\") {\n";
    assert!(fresh.contains(header));
    let renamed = fresh.replacen(header, renamed_header, 1);

    let defines: String = AGEING_ATTRIBUTES
        .iter()
        .filter(|(name, _)| *name != "nbti_k_override")
        .map(|(name, kind)| format!("    define({name},cell,{kind});\n"))
        .collect();
    let attributes = "        nbti_years : 10;\n        nbti_signal_probability : \"0.5\";\n        nbti_stress_temperature : 100;\n        nbti_stress_voltage : 1.8;\n        nbti_dvt_ref_mv : 50;\n        nbti_k : 0.001916227956;\n        area : ";
    let ten_years = renamed.replacen(renamed_header, &format!("{renamed_header}{defines}"), 1).replace("        area : ", attributes);
    assert_eq!(ten_years.matches("nbti_years : 10;").count(), 6);

    let mut libraries = Vec::new();
    for (name, text) in [("fresh", renamed), ("ten years", ten_years)] {
        let folder = dir.join(name.replace(' ', "_"));
        std::fs::create_dir_all(&folder).unwrap();
        let lib = folder.join("scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib");
        std::fs::write(&lib, text).unwrap();
        libraries.push((name, lib));
    }
    libraries
}

#[test]
fn aged_path_refuses_a_library_aged_for_another_corner() {
    let config = Config::load(Path::new("config/sky130hd.toml")).unwrap();
    let corner = config.corner("tt_025C_1v80_nbti3y_sp50").unwrap();
    let build = run_dir("aged_corners", "path_other_ageing_build");
    written_netlists(corner, &build);
    let dir = run_dir("aged_corners", "path_other_ageing");
    for (name, lib) in renamed_libraries(&dir) {
        let aged = Some(AgedSubcircuits { netlists: None, build: &build });
        let outcome = timed_path(corner, &lib, &ageing(), aged, &dir.join(format!("run_{}", name.replace(' ', "_"))));
        let error = match outcome {
            Ok(report) => panic!("the {name} library was timed at {}:\n{}", corner.name, report.table()),
            Err(error) => format!("{error:#}"),
        };
        assert!(error.contains("nbti_years"), "{name}: {error}");
    }
}
