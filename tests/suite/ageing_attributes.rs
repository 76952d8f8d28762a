use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use scaledlib::ageing::{AgeingInput, AgeingRecord, age_cell};
use scaledlib::cell::{CellModel, read_subckt};
use scaledlib::characterise::library::{ageing_attributes, ageing_difference, cell_group, declare_ageing};
use scaledlib::config::{self, Config};
use scaledlib::liberty::{Group, Item, Value, parse_file};

use crate::common::{self, root};
use crate::library_writer::hand_inverter;

const BIN: &str = env!("CARGO_BIN_EXE_scaledlib");
const EINVN: &str = "sky130_fd_sc_hd__einvn_1";
const NOR3: &str = "sky130_fd_sc_hd__nor3_1";
const TT_3Y: &str = "tt_025C_1v80_nbti3y_sp50";
const TT_10Y: &str = "tt_025C_1v80_nbti10y_sp50";
const SS_DC: &str = "ss_100C_1v60_nbti10y_dc";
const OVERRIDE: &str = "100,1.80=60";

const SIX_DEFINES: [&str; 6] = [
    "nbti_years,cell,float",
    "nbti_signal_probability,cell,string",
    "nbti_stress_temperature,cell,float",
    "nbti_stress_voltage,cell,float",
    "nbti_dvt_ref_mv,cell,float",
    "nbti_k,cell,float",
];

fn scratch(name: &str) -> PathBuf {
    let dir = common::run_dir("ageing_attributes", name);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn path(file: &Path) -> &str {
    file.to_str().unwrap()
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

/// The ageing record of a kit cell at a configured corner, made as characterisation makes it.
fn record(cell: &str, corner: &str, k_override: Option<&str>) -> AgeingRecord {
    let config = Config::load(&root("config/sky130hd.toml")).unwrap();
    let corner = config.corner(corner).unwrap();
    let input = AgeingInput::load(&root("config/ageing.toml"), k_override).unwrap();
    let kit_text = std::fs::read_to_string(config::kit_spice().unwrap()).unwrap();
    let model = CellModel::from_subckt(read_subckt(&kit_text, cell).unwrap()).unwrap();
    age_cell(&model, &kit_text, corner, &input.table, input.k_override.as_deref()).unwrap().0
}

/// A build folder with hand-made results of each cell at `corner`. The tables are planes of a
/// hand inverter, under kit cell names because the area is read from the kit's LEF.
fn build_with(dir: &Path, corner: &str, cells: &[(&str, Option<AgeingRecord>)]) -> PathBuf {
    let build = dir.join("build");
    let results = build.join("results").join(corner);
    std::fs::create_dir_all(&results).unwrap();
    for (cell, ageing) in cells {
        let mut result = hand_inverter(cell, corner);
        result.ageing = ageing.clone();
        std::fs::write(results.join(format!("{cell}.json")), serde_json::to_string(&result).unwrap()).unwrap();
    }
    build
}

fn write(build: &Path, corner: &str, cells: &[&str], output: &Path) -> Output {
    Command::new(BIN)
        .args(["write", "--corner", corner, "--config", path(&root("config/sky130hd.toml"))])
        .args(["--build", path(build), "--cells", &cells.join(","), "-o", path(output)])
        .env("RUST_BACKTRACE", "0")
        .output()
        .expect("scaledlib could not be started")
}

/// The library of einvn_1 and nor3_1 at an aged corner, written by `scaledlib write` from records
/// made for that corner.
fn aged_library(name: &str, corner: &str, k_override: Option<&str>) -> (PathBuf, String, Group) {
    let dir = scratch(name);
    let cells: Vec<_> = [EINVN, NOR3].iter().map(|cell| (*cell, Some(record(cell, corner, k_override)))).collect();
    let build = build_with(&dir, corner, &cells);
    let output = dir.join(format!("scaledlib_hd__{corner}.lib"));
    let run = write(&build, corner, &[EINVN, NOR3], &output);
    assert!(run.status.success(), "{}", text(&run));
    let written = std::fs::read_to_string(&output).unwrap();
    let library = parse_file(&output).unwrap();
    (output, written, library)
}

fn defines(library: &Group) -> Vec<String> {
    library
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Define(values) => Some(values.iter().map(|value| value.text.as_str()).collect::<Vec<_>>().join(",")),
            _ => None,
        })
        .collect()
}

fn has_define(group: &Group) -> bool {
    group.items.iter().any(|item| match item {
        Item::Define(_) => true,
        Item::Group(inner) => has_define(inner),
        _ => false,
    })
}

fn attributes(cell: &Group) -> Vec<(String, Value)> {
    cell.items
        .iter()
        .filter_map(|item| match item {
            Item::Simple { name, value } if name.starts_with("nbti_") => Some((name.clone(), value.clone())),
            _ => None,
        })
        .collect()
}

fn figure(cell: &Group, name: &str) -> f64 {
    let value = cell.attr(name).unwrap_or_else(|| panic!("{} has no {name}", cell.label()));
    assert!(!value.quoted, "{name} is quoted");
    value.number().unwrap()
}

fn near(value: f64, expected: f64) -> bool {
    (value - expected).abs() <= 1e-4 * expected.abs()
}

// values

#[test]
fn three_year_library_states_its_ageing_against_a_hand_calculation() {
    let (_, written, library) = aged_library("three-years", TT_3Y, None);
    assert_eq!(defines(&library), SIX_DEFINES);
    assert!(matches!(library.items[0], Item::Define(_)), "the defines open the library group");

    // K from dVt_ref 50 mV: 50e-3 / (3.156e8)^(1/6) = 1.9162e-3 V s^-1/6
    for cell in [EINVN, NOR3] {
        let group = library.group("cell", cell).unwrap();
        let names: Vec<String> = attributes(group).into_iter().map(|(name, _)| name).collect();
        assert_eq!(names, SIX_DEFINES.map(|define| define.split(',').next().unwrap()), "{cell}");
        assert_eq!(figure(group, "nbti_years"), 3.0, "{cell}");
        assert_eq!(group.attr("nbti_signal_probability"), Some(&Value::quoted("0.5")), "{cell}");
        assert_eq!(figure(group, "nbti_stress_temperature"), 100.0, "{cell}");
        assert_eq!(figure(group, "nbti_stress_voltage"), 1.8, "{cell}");
        assert_eq!(figure(group, "nbti_dvt_ref_mv"), 50.0, "{cell}");
        let k = figure(group, "nbti_k");
        assert!(near(k, 1.9162e-3), "{cell}: K {k}");
        assert!(group.attr("nbti_k_override").is_none(), "{cell}");
    }

    // the header comment is kept
    let header = "   NBTI for 3 years, signal probability 0.5, stressed at 100 C and 1.8 V; dVt_ref 50 mV (from the ageing table), K 1.9162e-3 V s^-1/6\n";
    assert!(written.contains(header), "{}", &written[..written.find("library (").unwrap()]);
}

#[test]
fn dc_library_writes_dc_as_its_signal_probability() {
    let (_, _, library) = aged_library("dc", SS_DC, None);
    assert_eq!(defines(&library), SIX_DEFINES);
    for cell in [EINVN, NOR3] {
        let group = library.group("cell", cell).unwrap();
        assert_eq!(group.attr("nbti_signal_probability"), Some(&Value::quoted("dc")), "{cell}");
        assert_eq!(figure(group, "nbti_years"), 10.0, "{cell}");
        assert_eq!(figure(group, "nbti_dvt_ref_mv"), 50.0, "{cell}");
    }
}

#[test]
fn override_is_written_as_given_with_its_dvt_ref_and_k() {
    let (_, written, library) = aged_library("override", TT_10Y, Some(OVERRIDE));
    let mut expected = SIX_DEFINES.to_vec();
    expected.push("nbti_k_override,cell,string");
    assert_eq!(defines(&library), expected);

    // K from 60 mV: 60e-3 / (3.156e8)^(1/6) = 2.2994e-3 V s^-1/6
    for cell in [EINVN, NOR3] {
        let group = library.group("cell", cell).unwrap();
        assert_eq!(figure(group, "nbti_dvt_ref_mv"), 60.0, "{cell}");
        let k = figure(group, "nbti_k");
        assert!(near(k, 2.2994e-3), "{cell}: K {k}");
        assert_eq!(group.attr("nbti_k_override"), Some(&Value::quoted(OVERRIDE)), "{cell}");
    }
    assert!(written.contains("dVt_ref 60 mV (overridden by --k 100,1.80=60)"));
}

#[test]
fn fresh_library_holds_no_define_and_no_ageing_attribute() {
    let dir = scratch("fresh");
    let build = build_with(&dir, "tt_025C_1v80", &[(EINVN, None), (NOR3, None)]);
    let output = dir.join("fresh.lib");
    let run = write(&build, "tt_025C_1v80", &[EINVN, NOR3], &output);
    assert!(run.status.success(), "{}", text(&run));
    let library = parse_file(&output).unwrap();
    assert!(!has_define(&library));
    assert!(!std::fs::read_to_string(&output).unwrap().contains("nbti"));
    assert_eq!(library.groups("cell").count(), 2);
}

// refusals

/// Writes two cells in the order given and returns the error of the write, which must fail
/// and leave no library.
fn refused_write(name: &str, corner: &str, cells: &[(&str, Option<AgeingRecord>); 2]) -> (PathBuf, String) {
    let dir = scratch(name);
    let build = build_with(&dir, corner, cells);
    let output = dir.join("aged.lib");
    let run = write(&build, corner, &[cells[0].0, cells[1].0], &output);
    assert!(!run.status.success(), "{}", text(&run));
    assert!(!output.exists());
    (build, text(&run))
}

#[test]
fn aged_result_without_a_record_fails_and_writes_nothing() {
    let aged = Some(record(EINVN, TT_3Y, None));
    for (order, cells) in [("record-first", [(EINVN, aged.clone()), (NOR3, None)]), ("record-last", [(NOR3, None), (EINVN, aged.clone())])] {
        let (build, message) = refused_write(&format!("no-record-{order}"), TT_3Y, &cells);
        let results = build.join("results").join(TT_3Y).join(format!("{NOR3}.json"));
        let expected = format!("{NOR3} at aged corner {TT_3Y} has no ageing record in its results {}", results.display());
        assert!(message.contains(&expected), "{message}");
    }
}

#[test]
fn records_that_differ_within_a_corner_fail_in_either_order_and_write_nothing() {
    let table = Some(record(EINVN, TT_10Y, None));
    let overridden = Some(record(NOR3, TT_10Y, Some(OVERRIDE)));
    for (order, cells, difference) in [
        ("table-first", [(EINVN, table.clone()), (NOR3, overridden.clone())], "nbti_dvt_ref_mv 50 against 60"),
        ("override-first", [(NOR3, overridden.clone()), (EINVN, table.clone())], "nbti_dvt_ref_mv 60 against 50"),
    ] {
        let (_, message) = refused_write(&format!("differ-{order}"), TT_10Y, &cells);
        let expected = format!("{} and {} at {TT_10Y} were aged differently: {difference}", cells[0].0, cells[1].0);
        assert!(message.contains(&expected), "{message}");
    }
}

pub fn sp50_record() -> AgeingRecord {
    AgeingRecord {
        years: 10.0,
        signal_probability: Some(0.5),
        stress_temp: 100.0,
        stress_vdd: 1.8,
        dvt_ref_mv: 50.0,
        k_volts: 1.9162e-3,
        k_override: None,
        assumptions: "hand-made".into(),
        devices: Vec::new(),
    }
}

#[test]
fn each_corner_wide_field_that_differs_is_named_in_either_order() {
    let first = sp50_record();
    let changes: [(&str, fn(&mut AgeingRecord)); 8] = [
        ("nbti_years", |record| record.years = 3.0),
        ("nbti_signal_probability 0.5 against dc", |record| record.signal_probability = None),
        ("nbti_stress_temperature", |record| record.stress_temp = 25.0),
        ("nbti_stress_voltage", |record| record.stress_vdd = 1.95),
        ("nbti_dvt_ref_mv", |record| record.dvt_ref_mv = 60.0),
        ("nbti_k 0.0019162 against 0.0019163", |record| record.k_volts = 1.9163e-3),
        ("nbti_k_override none against 100,1.80=60", |record| record.k_override = Some(OVERRIDE.into())),
        ("ageing assumptions", |record| record.assumptions = "other".into()),
    ];
    for (name, change) in changes {
        let mut other = first.clone();
        change(&mut other);
        let forward = ageing_difference(&first, &other).unwrap_or_else(|| panic!("{name} not found"));
        let backward = ageing_difference(&other, &first).unwrap_or_else(|| panic!("{name} not found backwards"));
        assert!(forward.starts_with(name), "{forward}");
        match forward.split_once(" against ") {
            Some((head, right)) => {
                let (field, left) = head.rsplit_once(' ').unwrap();
                assert_eq!(backward, format!("{field} {right} against {left}"));
            }
            None => assert_eq!(backward, forward),
        }
    }

    // the device shifts are the cell's own
    let mut other = first.clone();
    other.devices.push(scaledlib::ageing::DeviceShift { device: "X0".into(), gate: "A".into(), alpha: 0.5, shift_mv: 44.5 });
    assert_eq!(ageing_difference(&first, &other), None);
}

#[test]
fn garbled_records_are_refused() {
    let cases: [(&str, fn(&mut AgeingRecord)); 5] = [
        ("years of the ageing record is NaN", |record| record.years = f64::NAN),
        ("K of the ageing record is inf", |record| record.k_volts = f64::INFINITY),
        ("outside 0 to 1", |record| record.signal_probability = Some(1.5)),
        ("outside 0 to 1", |record| record.signal_probability = Some(-0.1)),
        ("cannot be written as a Liberty string", |record| record.k_override = Some("100,1.80=\"60\"".into())),
    ];
    for (needle, change) in cases {
        let mut record = sp50_record();
        change(&mut record);
        let error = format!("{:#}", ageing_attributes(&record).unwrap_err());
        assert!(error.contains(needle), "{error}");

        let mut result = hand_inverter(EINVN, TT_10Y);
        result.ageing = Some(record);
        let error = format!("{:#}", cell_group(&result, 1.25).err().expect("a garbled record was written"));
        assert!(error.contains(&format!("{EINVN} at {TT_10Y}")) && error.contains(needle), "{error}");
    }

    let mut library = Group::new("library", vec![Value::quoted("x")]);
    let error = declare_ageing(&mut library, &[("nbti_age", Value::bare("1"))]).unwrap_err().to_string();
    assert!(error.contains("nbti_age is not an ageing attribute"), "{error}");
    assert!(library.items.is_empty());
}

// edits

#[test]
fn subset_keeps_the_defines_and_every_kept_cell_attributes() {
    let (written, _, library) = aged_library("subset", TT_10Y, Some(OVERRIDE));
    let output = written.with_file_name("subset.lib");
    let run = Command::new(BIN)
        .args(["subset", path(&written), "--cells", NOR3, "-o", path(&output)])
        .output()
        .expect("scaledlib could not be started");
    assert!(run.status.success(), "{}", text(&run));

    let kept = parse_file(&output).unwrap();
    assert_eq!(defines(&kept), defines(&library));
    assert_eq!(defines(&kept).len(), 7);
    assert!(kept.group("cell", EINVN).is_none());
    let cell = kept.group("cell", NOR3).unwrap();
    assert_eq!(cell, library.group("cell", NOR3).unwrap());
    assert_eq!(attributes(cell).len(), 7);
}

// tools

/// Lines of a tool's output that report a warning or an error, in any case.
fn complaints(output: &str) -> Vec<&str> {
    output
        .lines()
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            lower.contains("warning") || lower.contains("error")
        })
        .collect()
}

fn opensta(library: &Path) -> String {
    let dir = library.parent().unwrap();
    let name = library.file_name().unwrap().to_str().unwrap();
    let script = format!("{name}.sta.tcl");
    std::fs::write(dir.join(&script), format!("read_liberty {{{name}}}\nputs \"cells [llength [get_lib_cells */*]]\"\n")).unwrap();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-threads", "1", "-exit", &script])
        .current_dir(dir)
        .output()
        .expect("OpenSTA (sta) could not be started");
    assert!(output.status.success(), "{}", text(&output));
    text(&output)
}

fn yosys(library: &Path) -> String {
    let dir = library.parent().unwrap();
    let name = library.file_name().unwrap().to_str().unwrap();
    let output = Command::new("yosys")
        .args(["-p", &format!("read_liberty -lib {name}")])
        .current_dir(dir)
        .output()
        .expect("Yosys could not be started");
    assert!(output.status.success(), "{}", text(&output));
    text(&output)
}

#[test]
fn opensta_and_yosys_read_the_ageing_attributes_without_a_warning() {
    for (name, corner, k_override) in [("tools-sp50", TT_3Y, None), ("tools-override", TT_10Y, Some(OVERRIDE)), ("tools-dc", SS_DC, None)] {
        let (library, written, _) = aged_library(name, corner, k_override);
        assert!(written.contains("nbti_k : "), "{name}");

        let sta = opensta(&library);
        assert_eq!(complaints(&sta), Vec::<&str>::new(), "{name}: {sta}");
        assert!(sta.lines().any(|line| line == "cells 2"), "{name}: {sta}");

        let log = yosys(&library);
        assert_eq!(complaints(&log), Vec::<&str>::new(), "{name}: {log}");
        assert!(log.contains("Imported 2 cell types from liberty file."), "{name}: {log}");
    }
}

#[test]
fn a_define_short_of_an_argument_gives_a_warning_that_is_caught() {
    let (library, written, _) = aged_library("tools-short-define", TT_3Y, None);
    let short = library.with_file_name("short_define.lib");
    std::fs::write(&short, written.replacen("define(nbti_k,cell,float);", "define(nbti_k,cell);", 1)).unwrap();
    let sta = opensta(&short);
    let found = complaints(&sta);
    assert_eq!(found.len(), 1, "{sta}");
    assert!(found[0].starts_with("Warning") && found[0].contains("define does not have three arguments"), "{sta}");

    // the forms that Yosys 0.69 prints for a warning and for its count
    let log = "w.v:2: Warning: Identifier `\\b' is implicitly declared.\nWarnings: 1 unique messages, 1 total\nEnd of script.\n";
    assert_eq!(complaints(log).len(), 2);
}
