use std::path::{Path, PathBuf};

use scaledlib::ageing::AgeingTable;
use scaledlib::cell::{CellModel, read_subckt};
use scaledlib::characterise::capacitance::{measure_pin, measured_pins};
use scaledlib::characterise::write_kit_subckt;
use scaledlib::checks::capacitance::{
    self, CapacitanceRow, Charge, StateCharge, Written, capacitance_by_rc, capacitance_from_charge, charge_by_rc, judge_capacitance,
    largest, liberty_capacitance, state_label, worst_of_cell,
};
use scaledlib::checks::check_library_ageing;
use scaledlib::checks::path::{PathCase, PathReport, PathRow, judge_path, parse_arrivals, path_case, timed_case, timed_path};
use scaledlib::checks::pending::{accuracy_rows, check_pending};
use scaledlib::config::{Config, Corner};
use scaledlib::liberty::{parse_file, subset, write_library};

use crate::common;
use crate::library_writer::hand_inverter;

use crate::common::tt;

fn run_dir(name: &str) -> PathBuf {
    common::run_dir("checks", name)
}

fn case(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(path)
}

fn ageing() -> AgeingTable {
    AgeingTable::load(&common::root("config/ageing.toml")).unwrap()
}

fn committed_tt_lib() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/scaledlib_hd__tt_025C_1v80.lib")
}

// timed path

fn path_row(edge: &str, error_pct: f64) -> PathRow {
    PathRow {
        input_edge: edge.into(),
        output_edge: if edge == "rise" { "fall" } else { "rise" }.into(),
        sta_ns: 0.1 * (1.0 + error_pct / 100.0),
        spice_ns: 0.1,
        error_pct,
    }
}

fn judge(rows: Vec<PathRow>) -> PathReport {
    judge_path(rows, "tt_025C_1v80", path_case().unwrap())
}

#[test]
fn path_just_past_the_bound_fails() {
    let report = judge(vec![path_row("rise", 10.01), path_row("fall", 2.0)]);
    assert!(!report.passed(), "{}", report.table());
}

#[test]
fn path_just_inside_the_bound_passes() {
    let report = judge(vec![path_row("rise", 9.99), path_row("fall", 2.0)]);
    assert!(report.passed(), "{}", report.table());
}

#[test]
fn path_worst_in_both_orders() {
    for rows in [
        vec![path_row("rise", 3.0), path_row("fall", 12.0)],
        vec![path_row("rise", 12.0), path_row("fall", 3.0)],
    ] {
        let report = judge(rows);
        assert_eq!(report.worst_pct, 12.0);
        assert!(!report.passed());
    }
    for rows in [
        vec![path_row("rise", 4.0), path_row("fall", 8.0)],
        vec![path_row("rise", 8.0), path_row("fall", 4.0)],
    ] {
        let report = judge(rows);
        assert_eq!(report.worst_pct, 8.0);
        assert!(report.passed());
    }
}

#[test]
fn path_without_rows_or_with_nan_fails() {
    assert!(!judge(Vec::new()).passed());
    assert!(!judge(vec![path_row("rise", f64::NAN), path_row("fall", 1.0)]).passed());
    assert!(!judge(vec![path_row("rise", 1.0), path_row("fall", f64::NAN)]).passed());
}

fn ff() -> Corner {
    Config::load(&common::root("config/sky130hd.toml")).unwrap().corner("ff_n40C_1v95").unwrap().clone()
}

/// The four-stage path through ebufn_8 without mux2i_1, for libraries written before mux2i_1.
fn four_stages() -> PathCase {
    let read = |extension: &str| std::fs::read_to_string(case(&format!("paths/path_ebufn8.{extension}"))).unwrap();
    PathCase::new("path_ebufn8", &read("v"), &read("sdc")).unwrap()
}

#[test]
fn path_ends_in_ebufn_8_at_fresh_and_aged_corners() {
    let rows = || vec![path_row("rise", 1.0), path_row("fall", 2.0)];
    for corner in ["tt_025C_1v80", "ss_100C_1v60_nbti10y_sp50", "ss_100C_1v60_nbti10y_dc"] {
        let table = judge_path(rows(), corner, path_case().unwrap()).table();
        assert!(table.contains("| buffer | sky130_fd_sc_hd__ebufn_8 | A (n4) | Z (out) | TE_B (te_b) at 0 |"), "{table}");
        assert!(table.contains("external load 0.02 pF on out"), "{table}");
        assert_eq!(table.matches("| sky130_fd_sc_hd__").count(), 5, "{table}");
        assert!(table.contains(&format!("| {corner} | rise |")), "{table}");
    }
}

#[test]
fn path_names_mux2i_1_and_its_select_level() {
    let path = path_case().unwrap();
    let table = judge_path(vec![path_row("rise", 1.0), path_row("fall", 2.0)], "tt_025C_1v80", path.clone()).table();
    assert!(
        table.contains("| mux | sky130_fd_sc_hd__mux2i_1 | A1 (n3) | Y (n4) | A0 (side) at 0, S (select) at 1 |"),
        "{table}"
    );
    let cells: Vec<&str> = path.stages.iter().map(|stage| stage.cell.trim_start_matches("sky130_fd_sc_hd__")).collect();
    assert_eq!(cells, ["einvn_1", "nor3_1", "einvn_1", "mux2i_1", "ebufn_8"]);
}

#[test]
fn ff_corner_is_ff_at_1v95_and_minus_40c() {
    let corner = ff();
    assert_eq!((corner.process.as_str(), corner.vdd, corner.temp, corner.is_aged()), ("ff", 1.95, -40.0, false));

    // the tt library fails at ff on its supply, and a library at ff conditions that names tt fails on its process
    let tt_lib = tt().kit_liberty().unwrap();
    let error = format!("{:#}", timed_path(&corner, &tt_lib, &ageing(), None, &run_dir("path_ff_tt_lib")).err().expect("tt at ff fails"));
    assert!(error.contains("1.8 V and 25 C"), "{error}");
    let dir = run_dir("path_ff_named_tt");
    std::fs::create_dir_all(&dir).unwrap();
    let text = std::fs::read_to_string(corner.kit_liberty().unwrap()).unwrap();
    let named_tt = dir.join("named_tt.lib");
    std::fs::write(&named_tt, text.replace("default_operating_conditions : \"ff_n40C_1v95\"", "default_operating_conditions : \"tt_n40C_1v95\"")).unwrap();
    let error = format!("{:#}", timed_path(&corner, &named_tt, &ageing(), None, &dir.join("run")).err().expect("a tt name at ff fails"));
    assert!(error.contains("operating conditions are tt_n40C_1v95"), "{error}");
}

#[test]
fn select_level_that_drops_the_path_fails() {
    let fresh = path_case().unwrap();
    let low = fresh.constraints.replace("set_case_analysis 1 [get_ports select]", "set_case_analysis 0 [get_ports select]");
    assert_ne!(low, fresh.constraints);
    let path = PathCase::new(&fresh.name, &fresh.verilog, &low).unwrap();
    let error = format!(
        "{:#}",
        timed_case(&tt(), &tt().kit_liberty().unwrap(), &ageing(), None, path, &run_dir("path_select_low")).err().expect("a deselected path fails")
    );
    assert!(error.contains("0 paths from in"), "{error}");
}

const STA_TEXT: &str = "wire n1 0.000000\nwire n2 0.000000\nwire n3 0.000000\nwire n4 0.000000\nwire out 0.000000\n\
pin rise in\npin rise first/A\npin rise first/Z\npin rise middle/A\npin rise middle/Y\npin rise last/A\npin rise last/Z\n\
pin rise mux/A1\npin rise mux/Y\npin rise buffer/A\npin rise buffer/Z\npin rise out\n\
arrival rise rise 0.512113\n\
pin fall in\npin fall first/A\npin fall first/Z\npin fall middle/A\npin fall middle/Y\npin fall last/A\npin fall last/Z\n\
pin fall mux/A1\npin fall mux/Y\npin fall buffer/A\npin fall buffer/Z\npin fall out\n\
arrival fall fall 0.498720\n";

fn five_stages() -> PathCase {
    path_case().unwrap()
}

#[test]
fn sta_output_is_read() {
    let arrivals = parse_arrivals(STA_TEXT, &five_stages()).unwrap();
    assert_eq!((arrivals.rise_ns, arrivals.fall_ns, arrivals.inverting), (0.512113, 0.498720, false));

    // an inverting path is read as such
    let text = STA_TEXT.replace("rise rise 0.512113", "rise fall 0.512113").replace("fall fall 0.498720", "fall rise 0.498720");
    assert!(parse_arrivals(&text, &five_stages()).unwrap().inverting);
}

#[test]
fn garbled_or_missing_sta_output_fails() {
    let broken = [
        String::new(),
        STA_TEXT.replace("arrival fall fall 0.498720\n", ""),
        STA_TEXT.replace("arrival rise rise 0.512113\n", ""),
        STA_TEXT.replace("0.498720", "0.49x"),
        STA_TEXT.replace("0.498720", "nan"),
        STA_TEXT.replace("0.512113", "-0.1"),
        STA_TEXT.replace("arrival fall fall", "arrival fall rise"),
        STA_TEXT.replace("arrival fall fall", "arrival fall"),
        format!("{STA_TEXT}arrival rise rise 0.2\n"),
        STA_TEXT.replace("wire n4 0.000000\n", ""),
        STA_TEXT.replace("wire out 0.000000", "wire out 0.000330-0.000330"),
        STA_TEXT.replace("wire n1 0.000000", "wire n1 0.000330"),
        STA_TEXT.replace("pin fall mux/Y\n", ""),
        STA_TEXT.replace("pin rise last/A\npin rise last/Z\n", "pin rise last/Z\npin rise last/A\n"),
        STA_TEXT.replace("pin rise buffer/Z\n", "pin rise buffer/Z\npin rise spare/A\npin rise spare/Z\n"),
        format!("{STA_TEXT}Warning: path_mux2i.v line 3, module sky130_fd_sc_hd__einvn_1 not found.\n"),
        format!("Error: cannot read file x.lib.\n{STA_TEXT}"),
    ];
    for text in broken {
        assert!(parse_arrivals(&text, &five_stages()).is_err(), "accepted:\n{text}");
    }

    // the five-stage output does not satisfy the four-stage path
    assert!(parse_arrivals(STA_TEXT, &four_stages()).is_err());
}

#[test]
fn path_with_a_missing_lib_fails() {
    let missing = case("paths/nokit.lib");
    assert!(timed_path(&tt(), &missing, &ageing(), None, &run_dir("path_missing_lib")).is_err());
}

#[test]
fn path_with_a_lib_of_another_corner_fails() {
    let ss = Corner {
        name: "ss_100C_1v60".into(),
        process: "ss".into(),
        vdd: 1.6,
        temp: 100.0,
        ageing: None,
    };
    let lib = tt().kit_liberty().unwrap();
    assert!(timed_path(&ss, &lib, &ageing(), None, &run_dir("path_other_corner")).is_err());
}

#[test]
fn path_naming_a_cell_the_lib_lacks_fails() {
    // the kit's tt library cut down to the cells of the three stages before mux2i_1
    let kit = parse_file(&tt().kit_liberty().unwrap()).unwrap();
    let cells = ["sky130_fd_sc_hd__einvn_1", "sky130_fd_sc_hd__nor3_1"].map(String::from);
    let dir = run_dir("path_lacking_cell");
    std::fs::create_dir_all(&dir).unwrap();
    let lib = dir.join("subset.lib");
    std::fs::write(&lib, write_library(&subset(&kit, &cells).unwrap())).unwrap();
    let error = format!("{:#}", timed_path(&tt(), &lib, &ageing(), None, &dir.join("run")).err().expect("a lacking cell fails"));
    assert!(
        error.contains("path_mux2i.v names sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__ebufn_8") && error.contains("holds no such cell"),
        "{error}"
    );
}

fn edges(report: &PathReport) -> Vec<(&str, &str)> {
    report.rows.iter().map(|row| (row.input_edge.as_str(), row.output_edge.as_str())).collect()
}

#[test]
fn path_against_the_kit_liberty_at_tt() {
    let report = timed_path(&tt(), &tt().kit_liberty().unwrap(), &ageing(), None, &run_dir("path_kit_tt")).unwrap();
    println!("{}", report.table());
    // four inverting stages and a buffer
    assert_eq!(edges(&report), [("rise", "rise"), ("fall", "fall")]);
    for row in &report.rows {
        assert!(row.sta_ns > 0.0 && row.spice_ns > 0.0);
        assert!((row.error_pct - (row.sta_ns - row.spice_ns).abs() / row.spice_ns * 100.0).abs() < 1e-9);
    }
    assert!(report.worst_pct.is_finite());
}

#[test]
#[ignore = "miss: on the four-stage path through ebufn_8 the kit's Liberty gives 25.65% (rise) and 32.02% (fall) over ngspice at tt_025C_1v80, its ebufn_8 stage alone 173 and 194 ps against the written library's 136 and 138 ps"]
fn path_kit_liberty_within_the_bound_at_tt() {
    let report = timed_case(&tt(), &tt().kit_liberty().unwrap(), &ageing(), None, four_stages(), &run_dir("path_kit_tt_bound")).unwrap();
    assert!(report.passed(), "{}", report.table());
}

#[test]
#[ignore = "miss: on the five-stage path through mux2i_1 the kit's Liberty gives 33.89% (rise) and 29.84% (fall) over ngspice at tt_025C_1v80"]
fn path_through_mux2i_1_kit_liberty_within_the_bound_at_tt() {
    let report = timed_path(&tt(), &tt().kit_liberty().unwrap(), &ageing(), None, &run_dir("path_kit_tt_mux_bound")).unwrap();
    assert!(report.passed(), "{}", report.table());
}

#[test]
fn path_through_ebufn_8_within_the_bound_at_tt() {
    let report = timed_case(&tt(), &committed_tt_lib(), &ageing(), None, four_stages(), &run_dir("path_committed_tt")).unwrap();
    println!("{}", report.table());
    assert!(report.table().contains("sky130_fd_sc_hd__ebufn_8") && report.path.stimulus.load_pf == 0.02);
    assert_eq!(edges(&report), [("rise", "fall"), ("fall", "rise")]);
    assert!(report.passed(), "{}", report.table());
}

#[test]
fn path_through_mux2i_1_within_the_bound_at_tt() {
    let report = timed_path(&tt(), &committed_tt_lib(), &ageing(), None, &run_dir("path_committed_tt_mux")).unwrap();
    println!("{}", report.table());
    assert!(report.passed(), "{}", report.table());
}

// ageing attributes

const TEN_YEARS: &str = "tt_025C_1v80_nbti10y_sp50";
const EINVN: &str = "sky130_fd_sc_hd__einvn_1";
const NOR3: &str = "sky130_fd_sc_hd__nor3_1";
const K_LINE: &str = "        nbti_k : 0.001916227956;\n";

fn configured(name: &str) -> Corner {
    Config::load(&common::root("config/sky130hd.toml")).unwrap().corner(name).unwrap().clone()
}

fn committed(corner: &str) -> String {
    std::fs::read_to_string(common::root(&format!("lib/scaledlib_hd__{corner}.lib"))).unwrap()
}

/// The problems of a library text at a configured corner, or None when it passes.
fn ageing_error(text: &str, corner: &str) -> Option<String> {
    check_library_ageing(text, "aged.lib", &configured(corner), &ageing()).err().map(|error| format!("{error:#}"))
}

#[test]
fn committed_libraries_carry_the_ageing_of_their_corners() {
    let config = Config::load(&common::root("config/sky130hd.toml")).unwrap();
    for corner in &config.corners {
        assert_eq!(ageing_error(&committed(&corner.name), &corner.name), None, "{}", corner.name);
    }
    for corner in ["ss_100C_1v60", "ss_100C_1v60_nbti10y_sp50", "tt_025C_1v80"] {
        let sample = std::fs::read_to_string(common::root(&format!("lib/sample/scaledlib_hd__{corner}.lib"))).unwrap();
        assert_eq!(ageing_error(&sample, corner), None, "the sample at {corner}");
    }
}

#[test]
fn k_is_dvt_ref_over_the_sixth_root_of_ten_years() {
    // by hand: (50 mV / K)^6 gives back the 3.156e8 s of ten years, to the ten digits written
    let written = 0.001916227956_f64;
    let seconds = (0.050 / written).powi(6);
    assert!((seconds / 3.156e8 - 1.0).abs() < 1e-8, "{seconds}");
    assert_eq!(committed(TEN_YEARS).matches(K_LINE).count(), 6);
}

#[test]
fn each_ageing_attribute_wrong_in_turn_fails() {
    let text = committed(TEN_YEARS);
    let at = format!("corner {TEN_YEARS}");
    let k_of_50 = "dVt_ref 50 mV gives 0.0019162279563563452 V s^-1/6";
    let table_of_50 = "the ageing table at 100 C and 1.8 V gives 50 mV";
    let cases = [
        ("nbti_years : 10.00000000;", "nbti_years : 3.000000000;", format!("nbti_years is 3.000000000, and {at} is aged 10 years")),
        ("nbti_years : 10.00000000;", "nbti_years : ten;", "nbti_years is 'ten', not a number".to_string()),
        ("nbti_signal_probability : \"0.5\";", "nbti_signal_probability : \"dc\";", format!("nbti_signal_probability is \"dc\", and {at} is stressed at \"0.5\"")),
        ("nbti_signal_probability : \"0.5\";", "nbti_signal_probability : \"0.25\";", format!("nbti_signal_probability is \"0.25\", and {at} is stressed at \"0.5\"")),
        ("nbti_stress_temperature : 100.0000000;", "nbti_stress_temperature : 25.00000000;", format!("nbti_stress_temperature is 25.00000000, and {at} is stressed at 100 C")),
        ("nbti_stress_voltage : 1.800000000;", "nbti_stress_voltage : 1.600000000;", format!("nbti_stress_voltage is 1.600000000, and {at} is stressed at 1.8 V")),
        // one digit past the writer's rounding, above and below
        ("nbti_dvt_ref_mv : 50.00000000;", "nbti_dvt_ref_mv : 50.00000001;", format!("nbti_dvt_ref_mv is 50.00000001, and {table_of_50}")),
        ("nbti_dvt_ref_mv : 50.00000000;", "nbti_dvt_ref_mv : 49.99999999;", format!("nbti_dvt_ref_mv is 49.99999999, and {table_of_50}")),
        ("nbti_k : 0.001916227956;", "nbti_k : 0.0019162279569;", format!("nbti_k is 0.0019162279569, and {k_of_50}")),
        ("nbti_k : 0.001916227956;", "nbti_k : 0.0019162279558;", format!("nbti_k is 0.0019162279558, and {k_of_50}")),
    ];
    for (from, to, problem) in cases {
        let error = ageing_error(&text.replacen(from, to, 1), TEN_YEARS).unwrap_or_else(|| panic!("{to} passed"));
        assert!(error.contains(&format!("(1 problem):\naged.lib: cell {EINVN}: {problem}")), "{to}: {error}");
    }

    // inside the rounding on either side
    for (from, to) in [
        ("nbti_dvt_ref_mv : 50.00000000;", "nbti_dvt_ref_mv : 50.000000004;"),
        ("nbti_dvt_ref_mv : 50.00000000;", "nbti_dvt_ref_mv : 49.999999996;"),
        ("nbti_k : 0.001916227956;", "nbti_k : 0.0019162279568;"),
        ("nbti_k : 0.001916227956;", "nbti_k : 0.0019162279559;"),
    ] {
        assert_eq!(ageing_error(&text.replacen(from, to, 1), TEN_YEARS), None, "{to}");
    }
}

#[test]
fn missing_attribute_on_one_cell_of_several_fails() {
    let text = committed(TEN_YEARS);
    let third = text.match_indices(K_LINE).nth(2).unwrap().0;
    let cut = format!("{}{}", &text[..third], &text[third + K_LINE.len()..]);
    let error = ageing_error(&cut, TEN_YEARS).unwrap();
    assert!(
        error.contains("(1 problem):\naged.lib: cell sky130_fd_sc_hd__ebufn_8: has no nbti_k, and dVt_ref 50 mV gives 0.0019162279563563452 V s^-1/6"),
        "{error}"
    );

    // an attribute given twice, one the writer does not know, a define missing or of another type
    let cases = [
        text.replacen(K_LINE, &format!("{K_LINE}{K_LINE}"), 1),
        text.replacen(K_LINE, &format!("{K_LINE}        nbti_alpha : 0.5;\n"), 1),
        text.replacen("    define(nbti_k,cell,float);\n", "", 1),
        text.replacen("define(nbti_k,cell,float);", "define(nbti_k,pin,float);", 1),
        text.replacen("define(nbti_k,cell,float);", "define(nbti_k,cell,float);\n    define(nbti_k,cell,float);", 1),
        text.replacen("define(nbti_k,cell,float);", "define(nbti_k,cell,float);\n    define(nbti_alpha,cell,float);", 1),
    ];
    let problems = [
        "nbti_k is given more than once",
        "nbti_alpha (0.5) is not an ageing attribute",
        "the library has no define(nbti_k,cell,float)",
        "the library defines nbti_k,pin,float, not nbti_k,cell,float",
        "the library defines nbti_k 2 times",
        "the library defines nbti_alpha,cell,float, which is not an ageing attribute",
    ];
    for (case, problem) in cases.iter().zip(problems) {
        let error = ageing_error(case, TEN_YEARS).unwrap_or_else(|| panic!("passed without {problem}"));
        assert!(error.contains(problem), "{error}");
    }

    // a name anywhere else, here in a pin group, is counted too
    let pin = "pin (\"A\") {\n";
    let stray = text.replacen(pin, &format!("{pin}            nbti_years : 10;\n"), 1);
    assert!(ageing_error(&stray, TEN_YEARS).unwrap().contains("an nbti_ name stands outside"));
    let fresh = committed("tt_025C_1v80").replacen(pin, &format!("{pin}            nbti_years : 10;\n"), 1);
    assert!(ageing_error(&fresh, "tt_025C_1v80").unwrap().contains("(1 problem):\naged.lib: an nbti_ name stands outside"));
}

#[test]
fn nbti_attribute_in_a_fresh_library_fails() {
    let fresh = committed("tt_025C_1v80");
    assert_eq!(ageing_error(&fresh, "tt_025C_1v80"), None);
    let area = "        area : ";
    let carried = fresh.replacen(area, &format!("        nbti_years : 10;\n{area}"), 1);
    let error = ageing_error(&carried, "tt_025C_1v80").unwrap();
    assert!(error.contains(&format!("aged.lib: cell {EINVN} carries nbti_years (10), and corner tt_025C_1v80 is fresh")), "{error}");
    let header = "library (\"scaledlib_hd__tt_025C_1v80\") {\n";
    let defined = fresh.replacen(header, &format!("{header}    define(nbti_years,cell,float);\n"), 1);
    assert!(ageing_error(&defined, "tt_025C_1v80").unwrap().contains("the library defines nbti_years,cell,float, and corner tt_025C_1v80 is fresh"));

    // an aged library at its fresh base corner, and the dc library at the sp50 corner
    let error = ageing_error(&committed(TEN_YEARS), "tt_025C_1v80").unwrap();
    assert!(error.contains("(42 problems)"), "{error}");
    let error = ageing_error(&committed("ss_100C_1v60_nbti10y_dc"), "ss_100C_1v60_nbti10y_sp50").unwrap();
    assert!(error.contains("(6 problems)") && error.contains("nbti_signal_probability is \"dc\", and corner ss_100C_1v60_nbti10y_sp50 is stressed at \"0.5\""), "{error}");
}

/// einvn_1 and nor3_1 at the ten-year corner as `scaledlib write` writes them from results whose
/// ageing records were made under the --k override `k`.
fn overridden_library(k: &str) -> String {
    let dir = run_dir("ageing_override");
    let corner = configured(TEN_YEARS);
    let input = scaledlib::ageing::AgeingInput::load(&common::root("config/ageing.toml"), Some(k)).unwrap();
    let kit = std::fs::read_to_string(scaledlib::config::kit_spice().unwrap()).unwrap();
    let results = dir.join("build/results").join(TEN_YEARS);
    std::fs::create_dir_all(&results).unwrap();
    for cell in [EINVN, NOR3] {
        let model = CellModel::from_subckt(read_subckt(&kit, cell).unwrap()).unwrap();
        let mut result = hand_inverter(cell, TEN_YEARS);
        result.ageing = Some(scaledlib::ageing::age_cell(&model, &kit, &corner, &input.table, Some(k)).unwrap().0);
        std::fs::write(results.join(format!("{cell}.json")), serde_json::to_string(&result).unwrap()).unwrap();
    }
    let lib = dir.join("override.lib");
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_scaledlib"))
        .args(["write", "--corner", TEN_YEARS, "--cells", &format!("{EINVN},{NOR3}"), "--build"])
        .arg(dir.join("build"))
        .arg("-o")
        .arg(&lib)
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    std::fs::read_to_string(&lib).unwrap()
}

#[test]
fn recorded_k_override_sets_dvt_ref_and_k() {
    let text = overridden_library("100,1.80=60");
    assert_eq!(text.matches("nbti_k_override : \"100,1.80=60\";").count(), 2, "{text}");
    assert_eq!(text.matches("nbti_dvt_ref_mv : 60.00000000;").count(), 2, "{text}");
    assert_eq!(ageing_error(&text, TEN_YEARS), None);

    // dVt_ref of the table under the override, an override of another row or garbled, one cell
    // without it, its define gone, and the override dropped while its dVt_ref stays
    let dropped = text.replace("        nbti_k_override : \"100,1.80=60\";\n", "").replace("    define(nbti_k_override,cell,string);\n", "");
    let cases = [
        (text.replacen("nbti_dvt_ref_mv : 60.00000000;", "nbti_dvt_ref_mv : 50.00000000;", 1), "nbti_dvt_ref_mv is 50.00000000, and the override 100,1.80=60 gives 60 mV"),
        (text.replace("100,1.80=60", "25,1.80=60"), "which replaces another row than that of the corner's stress at 100 C and 1.8 V"),
        (text.replace("100,1.80=60", "100,1.80=sixty"), "is not TEMP,VDD=MILLIVOLTS"),
        (text.replacen("        nbti_k_override : \"100,1.80=60\";\n", "", 1), "has no nbti_k_override, and another cell of the library has one"),
        (text.replacen("    define(nbti_k_override,cell,string);\n", "", 1), "the library has no define(nbti_k_override,cell,string)"),
        (dropped, "nbti_dvt_ref_mv is 60.00000000, and the ageing table at 100 C and 1.8 V gives 50 mV"),
    ];
    for (case, problem) in cases {
        assert_ne!(case, text);
        let error = ageing_error(&case, TEN_YEARS).unwrap_or_else(|| panic!("passed without {problem}"));
        assert!(error.contains(problem), "{error}");
    }
}

// pin capacitance

fn capacitance_row(edge: &str, error_pct: f64) -> CapacitanceRow {
    CapacitanceRow {
        cell: "sky130_fd_sc_hd__einvn_1".into(),
        pin: "A".into(),
        edge: edge.into(),
        state: "TE_B=0".into(),
        liberty_ff: 2.0 * (1.0 + error_pct / 100.0),
        rc_ff: 2.0,
        error_pct,
    }
}

/// A capacitance of 2 fF that is exactly the mean of its rise and fall.
fn mean_of_2ff() -> Written {
    Written::new("A", 0.002, 0.002, 0.002)
}

#[test]
fn capacitance_just_past_the_bound_fails() {
    assert!(!judge_capacitance(vec![capacitance_row("rise", 10.01), capacitance_row("fall", 1.0)], Vec::new(), mean_of_2ff()).passed());
}

#[test]
fn capacitance_just_inside_the_bound_passes() {
    assert!(judge_capacitance(vec![capacitance_row("rise", 9.99), capacitance_row("fall", 1.0)], Vec::new(), mean_of_2ff()).passed());
}

#[test]
fn capacitance_worst_in_both_orders() {
    for rows in [
        vec![capacitance_row("rise", 2.0), capacitance_row("fall", 11.0)],
        vec![capacitance_row("rise", 11.0), capacitance_row("fall", 2.0)],
    ] {
        let report = judge_capacitance(rows, Vec::new(), mean_of_2ff());
        assert_eq!(report.worst_pct, 11.0);
        assert!(!report.passed());
    }
    for rows in [
        vec![capacitance_row("rise", 2.0), capacitance_row("fall", 7.0)],
        vec![capacitance_row("rise", 7.0), capacitance_row("fall", 2.0)],
    ] {
        assert_eq!(judge_capacitance(rows, Vec::new(), mean_of_2ff()).worst_pct, 7.0);
    }
    assert!(!judge_capacitance(Vec::new(), Vec::new(), mean_of_2ff()).passed());
}

const LIBERTY: &str = r#"library ("demo") {
    capacitive_load_unit(1.0000000000, "pf");
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    cell ("sky130_fd_sc_hd__einvn_1") {
        pin ("A") {
            capacitance : 0.0023840000;
            direction : "input";
            fall_capacitance : 0.0022530000;
            rise_capacitance : 0.0025150000;
        }
        pin ("TE_B") {
            direction : "input";
            fall_capacitance : 0.0027780000;
            rise_capacitance : 0.0032290000;
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
        }
    }
}
"#;

#[test]
fn liberty_capacitance_is_read_in_ff() {
    let stated = liberty_capacitance(LIBERTY, &tt(), "sky130_fd_sc_hd__einvn_1", "A").unwrap();
    assert!((stated.rise_ff - 2.515).abs() < 1e-9 && (stated.fall_ff - 2.253).abs() < 1e-9);
    assert_eq!(stated.inputs, ["A", "TE_B"]);
    assert!((stated.written.capacitance_ff - 2.384).abs() < 1e-9 && (stated.written.mean_ff - 2.384).abs() < 1e-9);
    assert!(stated.written.holds(), "{:?}", stated.written);
}

// the stated capacitance against the mean of rise and fall

#[test]
fn capacitance_is_the_mean_within_the_rounding_of_ten_digits() {
    // rise and fall of 2 fF and 2.000000001 fF have the mean 2.0000000005 fF, which the writer
    // rounds to either neighbour of its tenth digit; each half of the last digit of the three
    // numbers allows 1e-12 pF in all
    for written in ["0.002000000000", "0.002000000001"] {
        let stated = Written::new("A", written.parse().unwrap(), 0.002, 0.002000000001);
        assert!((stated.allowed_ff - 1e-9).abs() < 1e-12, "{stated:?}");
        assert!(stated.holds(), "{written}: {stated:?}");
    }
    // one step of the last digit further, on either side
    for written in ["0.002000000002", "0.001999999999"] {
        let stated = Written::new("A", written.parse().unwrap(), 0.002, 0.002000000001);
        assert!(!stated.holds(), "{written}: {stated:?}");
    }
    // the rounding scales with the digits of each number
    let large = Written::new("A", 0.02000000001, 0.02, 0.02000000002);
    assert!(large.holds() && (large.allowed_ff - 1e-8).abs() < 1e-11, "{large:?}");
    assert!(!Written::new("A", 0.02000000003, 0.02, 0.02000000002).holds());
}

/// The capacitance of pin A of the hand-made library replaced by `capacitance`.
fn stated_a(capacitance: &str) -> anyhow::Result<Written> {
    let text = LIBERTY.replace("capacitance : 0.0023840000;", &format!("capacitance : {capacitance};"));
    liberty_capacitance(&text, &tt(), "sky130_fd_sc_hd__einvn_1", "A").map(|stated| stated.written)
}

#[test]
fn capacitance_ten_times_the_mean_misses() {
    assert!(stated_a("0.0023840000").unwrap().holds());
    let tenfold = stated_a("0.023840000").unwrap();
    assert!(!tenfold.holds(), "{tenfold:?}");
    let report = judge_capacitance(vec![capacitance_row("rise", 1.0), capacitance_row("fall", 1.0)], Vec::new(), tenfold);
    assert!(!report.passed());
    assert!(report.table().contains("Stated A capacitance 23.840000 fF against the mean of its rise and fall 2.384000 fF"), "{}", report.table());
    let (ratio, worst) = worst_of_cell(&[report]);
    assert!(ratio > 1.0 && worst.starts_with("A capacitance 23.840000 fF"), "{ratio} {worst}");

    // a capacitance missing, twice or garbled fails before anything is simulated
    let text = LIBERTY.replace("capacitance : 0.0023840000;", "");
    assert!(liberty_capacitance(&text, &tt(), "sky130_fd_sc_hd__einvn_1", "A").is_err());
    let text = LIBERTY.replace("capacitance : 0.0023840000;", "capacitance : 0.0023840000; capacitance : 0.0023840000;");
    assert!(liberty_capacitance(&text, &tt(), "sky130_fd_sc_hd__einvn_1", "A").is_err());
    assert!(stated_a("0.00238x").is_err());
    assert!(stated_a("").is_err());
}

#[test]
fn capacitance_miss_is_worst_only_past_its_rounding() {
    let rc = || vec![capacitance_row("rise", 4.0), capacitance_row("fall", 2.0)];
    let pin = |name: &str, capacitance_pf: f64| judge_capacitance(rc(), Vec::new(), Written::new(name, capacitance_pf, 0.002, 0.002));

    // within the rounding the RC error stays the worst
    let (ratio, worst) = worst_of_cell(&[pin("A", 0.002000000001), pin("B", 0.002)]);
    assert!((ratio - 0.4).abs() < 1e-9 && worst.starts_with("A rise"), "{ratio} {worst}");

    // two pins past it, in both orders, the larger difference is the worst
    for pins in [[pin("A", 0.0021), pin("B", 0.0025)], [pin("B", 0.0025), pin("A", 0.0021)]] {
        let (ratio, worst) = worst_of_cell(&pins);
        assert!(ratio > 1.0 && worst.starts_with("B capacitance 2.500000 fF"), "{ratio} {worst}");
    }
}

#[test]
fn committed_libraries_state_the_mean_capacitance() {
    let config = Config::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("config/sky130hd.toml")).unwrap();
    let mut pins = 0;
    for dir in ["lib", "lib/sample"] {
        for entry in std::fs::read_dir(Path::new(env!("CARGO_MANIFEST_DIR")).join(dir)).unwrap() {
            let path = entry.unwrap().path();
            if path.extension().is_none_or(|extension| extension != "lib") {
                continue;
            }
            let name = path.file_name().unwrap().to_string_lossy().to_string();
            let corner = config.corner(name.strip_prefix("scaledlib_hd__").unwrap().strip_suffix(".lib").unwrap()).unwrap();
            let library = scaledlib::checks::reports::read_library(&path).unwrap();
            for cell in &library.cells {
                let model = CellModel::from_subckt(scaledlib::cell::read_kit_subckt(&cell.name).unwrap()).unwrap();
                for (pin, _) in measured_pins(&model).unwrap() {
                    let stated = liberty_capacitance(&library.text, corner, &cell.name, &pin).unwrap();
                    assert!(stated.written.holds(), "{} {} {pin}: {:?}", path.display(), cell.name, stated.written);
                    pins += 1;
                }
            }
        }
    }
    println!("{pins} pins");
    assert!(pins > 50, "{pins} pins");
}

#[test]
fn garbled_or_missing_liberty_capacitance_fails() {
    let cell = "sky130_fd_sc_hd__einvn_1";
    let broken = [
        LIBERTY.replace(r#""pf""#, r#""ff""#),
        LIBERTY.replace("(1.0000000000,", "(0.1,"),
        LIBERTY.replace("    capacitive_load_unit(1.0000000000, \"pf\");\n", ""),
        LIBERTY.replace("rise_capacitance : 0.0025150000;", ""),
        LIBERTY.replace("fall_capacitance : 0.0022530000;", "fall_capacitance : 0.00x;"),
        LIBERTY.replace("rise_capacitance : 0.0025150000;", "rise_capacitance : 0.0;"),
        LIBERTY.replace("pin (\"A\") {", "pin (\"A\") {{"),
        LIBERTY.replace("sky130_fd_sc_hd__einvn_1", "sky130_fd_sc_hd__einvp_2"),
        LIBERTY.replace("nom_voltage : 1.8000000000;", "nom_voltage : 1.6000000000;"),
        LIBERTY.replace("nom_temperature : 25.000000000;", ""),
        LIBERTY[..LIBERTY.len() / 2].to_string(),
        String::new(),
    ];
    for text in &broken {
        assert!(liberty_capacitance(text, &tt(), cell, "A").is_err(), "accepted:\n{text}");
    }
    assert!(liberty_capacitance(LIBERTY, &tt(), cell, "B").is_err());
}

fn state(name: &str, rise_ff: f64, fall_ff: f64) -> StateCharge {
    StateCharge {
        state: name.into(),
        charge: Charge { rise_ff, fall_ff },
    }
}

#[test]
fn largest_charge_over_states_in_both_orders() {
    let first = state("A=0,TE_B=1", 1.60, 1.49);
    let second = state("A=1,TE_B=1", 1.55, 1.52);
    for states in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
        let [rise, fall] = largest(&states).unwrap();
        assert_eq!(rise, ("A=0,TE_B=1".to_string(), 1.60));
        assert_eq!(fall, ("A=1,TE_B=1".to_string(), 1.52));
    }
    let third = state("A=1,TE_B=0", 1.58, 1.51);
    for states in [
        vec![first.clone(), second.clone(), third.clone()],
        vec![third.clone(), second.clone(), first.clone()],
        vec![second.clone(), third.clone(), first.clone()],
    ] {
        let [rise, fall] = largest(&states).unwrap();
        assert_eq!((rise.1, fall.1), (1.60, 1.52));
    }
    assert!(largest(&[]).is_err());
    assert!(largest(&[first.clone(), state("A=1,TE_B=1", f64::NAN, 1.5)]).is_err());
}

#[test]
fn state_labels() {
    assert_eq!(state_label(&[("A".to_string(), false), ("TE_B".to_string(), true)]), "A=0,TE_B=1");
    assert_eq!(state_label(&[]), "none");
}

#[test]
fn charge_into_capacitance() {
    // 3.6 fC over 1.8 V, drawn on the rise (negative into the source) and returned on the fall
    let charge = capacitance_from_charge(-3.6e-15, 3.6e-15, 1.8).unwrap();
    assert!((charge.rise_ff - 2.0).abs() < 1e-12 && (charge.fall_ff - 2.0).abs() < 1e-12, "{charge:?}");
    let charge = capacitance_from_charge(-1.8e-15, 5.4e-15, 1.8).unwrap();
    assert!((charge.rise_ff - 1.0).abs() < 1e-12 && (charge.fall_ff - 3.0).abs() < 1e-12, "{charge:?}");
}

#[test]
fn zero_or_wrong_signed_charge_fails() {
    for (rise, fall) in [
        (0.0, 3.6e-15),
        (-3.6e-15, 0.0),
        (-0.0, 3.6e-15),
        (3.6e-15, 3.6e-15),
        (-3.6e-15, -3.6e-15),
        (f64::NAN, 3.6e-15),
        (-3.6e-15, f64::NAN),
    ] {
        assert!(capacitance_from_charge(rise, fall, 1.8).is_err(), "{rise} C and {fall} C accepted");
    }
}

#[test]
fn capacitance_with_a_missing_lib_fails() {
    let missing = case("capacitance/nokit.lib");
    let states = [vec![("TE_B".to_string(), false)]];
    assert!(capacitance_by_rc(&tt(), &missing, "sky130_fd_sc_hd__einvn_1", "A", &states, &run_dir("rc_missing_lib")).is_err());
}

#[test]
fn capacitance_without_a_state_fails() {
    let lib = committed_tt_lib();
    assert!(capacitance_by_rc(&tt(), &lib, "sky130_fd_sc_hd__einvn_1", "Z", &[], &run_dir("rc_no_state")).is_err());
}

#[test]
fn plain_2ff_capacitor_gives_2ff() {
    let circuit = std::fs::read_to_string(case("capacitance/plain_2ff.cir")).unwrap();
    let charge = charge_by_rc(&tt(), &circuit, &run_dir("rc_plain_2ff")).unwrap();
    println!("plain 2 fF: {} fF rising, {} fF falling", charge.rise_ff, charge.fall_ff);
    assert!((charge.rise_ff - 2.0).abs() <= 0.02, "{charge:?}");
    assert!((charge.fall_ff - 2.0).abs() <= 0.02, "{charge:?}");
}

fn einvn_1(pin: &str, side: &[(String, bool)], name: &str) -> capacitance::CapacitanceReport {
    let lib = tt().kit_liberty().unwrap();
    let report = capacitance_by_rc(&tt(), &lib, "sky130_fd_sc_hd__einvn_1", pin, &[side.to_vec()], &run_dir(name)).unwrap();
    println!("{}", report.table());
    report
}

fn assert_rows(report: &capacitance::CapacitanceReport) {
    let edges: Vec<&str> = report.rows.iter().map(|row| row.edge.as_str()).collect();
    assert_eq!(edges, ["rise", "fall"]);
    for row in &report.rows {
        assert!(row.rc_ff > 0.0 && row.liberty_ff > 0.0);
        assert!((row.error_pct - (row.liberty_ff - row.rc_ff).abs() / row.rc_ff * 100.0).abs() < 1e-9);
    }
}

#[test]
fn einvn_1_a_against_the_kit_liberty_at_tt() {
    assert_rows(&einvn_1("A", &[("TE_B".to_string(), false)], "rc_einvn_1_a"));
}

#[test]
fn einvn_1_te_b_against_the_kit_liberty_at_tt() {
    assert_rows(&einvn_1("TE_B", &[("A".to_string(), false)], "rc_einvn_1_te_b"));
}

#[test]
fn einvn_1_a_as_characterised_against_rc_charging_at_tt() {
    let dir = run_dir("characterised_einvn_1_a");
    let cell = "sky130_fd_sc_hd__einvn_1";
    let subckt = write_kit_subckt(cell, &dir.join("netlist")).unwrap();
    let model = CellModel::from_subckt(read_subckt(&std::fs::read_to_string(&subckt).unwrap(), cell).unwrap()).unwrap();
    let (pin, states) = measured_pins(&model).unwrap().into_iter().find(|(pin, _)| pin == "A").unwrap();
    let measured = measure_pin(&model, &pin, &states, &tt(), &subckt, &dir.join("runs")).unwrap();
    println!("{measured:?}");

    // the measured values in place of the kit's in a one-cell library, written as the writer does
    let lib = dir.join("einvn_1_a.lib");
    let value = scaledlib::liberty::format_number;
    let text = LIBERTY
        .replace("capacitance : 0.0023840000", &format!("capacitance : {}", value(measured.mean_pf())))
        .replace("rise_capacitance : 0.0025150000", &format!("rise_capacitance : {}", value(measured.rise_pf)))
        .replace("fall_capacitance : 0.0022530000", &format!("fall_capacitance : {}", value(measured.fall_pf)));
    std::fs::write(&lib, text).unwrap();

    let report = capacitance_by_rc(&tt(), &lib, cell, &pin, &states, &dir.join("rc")).unwrap();
    println!("{}", report.table());
    assert_rows(&report);
    let labels: Vec<&str> = report.states.iter().map(|state| state.state.as_str()).collect();
    assert_eq!(labels, ["TE_B=0", "TE_B=1"]);
    assert!((report.rows[0].liberty_ff - measured.rise_pf * 1e3).abs() < 1e-6, "{}", report.table());
    assert!((report.rows[1].liberty_ff - measured.fall_pf * 1e3).abs() < 1e-6, "{}", report.table());
    assert!(report.passed(), "{}", report.table());
}

#[test]
#[ignore = "miss: einvn_1 A (TE_B low) charges 2.05 fF, and the kit's Liberty gives 2.515 fF rising (22.5% over)"]
fn einvn_1_a_kit_liberty_within_the_bound_at_tt() {
    let report = einvn_1("A", &[("TE_B".to_string(), false)], "rc_einvn_1_a_bound");
    assert!(report.passed(), "{}", report.table());
}

fn sides(states: &[&[(&str, bool)]]) -> Vec<Vec<(String, bool)>> {
    states
        .iter()
        .map(|state| state.iter().map(|(name, high)| (name.to_string(), *high)).collect())
        .collect()
}

#[test]
fn einvn_1_z_disabled_against_the_committed_library_at_tt() {
    let lib = committed_tt_lib();
    let states = sides(&[&[("A", false), ("TE_B", true)], &[("A", true), ("TE_B", true)]]);
    let report = capacitance_by_rc(&tt(), &lib, "sky130_fd_sc_hd__einvn_1", "Z", &states, &run_dir("rc_einvn_1_z")).unwrap();
    println!("{}", report.table());
    assert_rows(&report);
    let labels: Vec<&str> = report.states.iter().map(|state| state.state.as_str()).collect();
    assert_eq!(labels, ["A=0,TE_B=1", "A=1,TE_B=1"]);
    for (row, pick) in report.rows.iter().zip([|charge: &Charge| charge.rise_ff, |charge: &Charge| charge.fall_ff]) {
        let most = report.states.iter().map(|state| pick(&state.charge)).fold(f64::MIN, f64::max);
        assert_eq!(row.rc_ff, most);
    }
    assert!(report.passed(), "{}", report.table());
}

#[test]
fn einvn_1_z_with_the_driver_on_fails() {
    let lib = committed_tt_lib();
    let states = sides(&[&[("A", false), ("TE_B", true)], &[("A", false), ("TE_B", false)]]);
    assert!(capacitance_by_rc(&tt(), &lib, "sky130_fd_sc_hd__einvn_1", "Z", &states, &run_dir("rc_einvn_1_z_on")).is_err());
}

// open items

#[test]
fn each_accuracy_row_is_found() {
    let offending = [
        "fresh:arcs:*/delay/*",
        "aged:arcs:sky130_fd_sc_hd__einvn_1/*/slew/*",
        "*:arcs:*",
        "fresh:arcs",
        "fresh:arcs:sky130_fd_sc_hd__einvn_1/*",
        "fresh:reference",
        "aged:reference:tt_025C_1v80_nbti10y_sp50",
        "*:reference*",
        "scaledlib:checks:fixed-points",
        "scaledlib:checks:off-grid",
        "scaledlib:checks:midpoints",
        "scaledlib:miss:midpoints/ss_100C_1v60",
        "scaledlib:checks:timed-path",
        "scaledlib:checks:path",
        "scaledlib:checks:aged-reference",
        "scaledlib:checks:*",
        "scaledlib:checks",
        "scaledlib:kit:median",
        "scaledlib:miss:off-grid/einvn_1",
        "scaledlib:miss:path/tt_025C_1v80",
        "scaledlib:miss:median-ss_100C_1v60",
    ];
    for key in offending {
        let text = format!("{key}    a reason of a few words\n");
        assert_eq!(accuracy_rows(&text).unwrap(), [key], "{key}");
    }
}

#[test]
fn allowed_rows_pass() {
    let text = "\
fresh:liberty:*/present                       a cell or corner that is not characterised yet
fresh:arcs:*/leakage/*                        leakage is not characterised yet
aged:arcs:*/energy/*                          internal power is not characterised yet
fresh:arcs:*/capacitance/*                    compared only within a factor of 1.35

fresh:faults:*                                a listed fault that no check catches yet
scaledlib:arcs:three_state_disable            disable arcs are not built yet
scaledlib:capacitance:pins                    pin capacitance is not characterised yet
scaledlib:checks:capacitance                  the second method is not run on written libraries yet
scaledlib:roundtrip:opensta-arrivals          arrival times are not compared yet
scaledlib:miss:*                              a test case or probe that fails, with its measured miss
";
    assert!(accuracy_rows(text).unwrap().is_empty());
}

#[test]
fn garbled_open_items_fail() {
    for text in [
        "fresh:arcs:*/leakage/*\n",
        "freshleakage not characterised yet\n",
        "fresh: arcs not characterised\n",
        ":arcs:* no name\n",
        "fresh::x no check\n",
        "fresh:arcs: empty item\n",
        "# a comment line\n",
    ] {
        assert!(accuracy_rows(text).is_err(), "accepted: {text}");
    }
}

#[test]
fn check_pending_names_every_offending_row() {
    let dir = run_dir("pending");
    std::fs::create_dir_all(&dir).unwrap();
    let file = dir.join("pending");
    std::fs::write(
        &file,
        "fresh:arcs:*/leakage/*  not yet\nfresh:arcs:*/delay/*  misses\nscaledlib:checks:timed-path  misses\n",
    )
    .unwrap();
    let message = format!("{:#}", check_pending(&file).unwrap_err());
    assert!(
        message.contains("fresh:arcs:*/delay/*") && message.contains("scaledlib:checks:timed-path"),
        "{message}"
    );
    assert!(!message.contains("leakage"), "{message}");

    std::fs::write(&file, "fresh:arcs:*/leakage/*  not yet\n\n").unwrap();
    check_pending(&file).unwrap();
}

#[test]
fn missing_open_items_fail() {
    assert!(check_pending(&case("nokit/pending")).is_err());
}

/// einvn_1 A's capacitance multiplied by 10 in a copy of the sample library at ss, through the
/// command line: the RC charge still agrees with rise_capacitance and fall_capacitance.
#[test]
fn einvn_1_a_capacitance_tenfold_misses_through_the_command() {
    let dir = run_dir("capacitance_tenfold");
    let lib = dir.join("lib").join("scaledlib_hd__ss_100C_1v60.lib");
    std::fs::create_dir_all(lib.parent().unwrap()).unwrap();
    let sample = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/sample/scaledlib_hd__ss_100C_1v60.lib")).unwrap();
    let line = "capacitance : 0.002004834375;";
    assert_eq!(sample.matches(line).count(), 1);
    std::fs::write(&lib, sample.replace(line, "capacitance : 0.02004834375;")).unwrap();
    let report = dir.join("capacitance.ss_100C_1v60.md");
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_scaledlib"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["check", "capacitance", "--corner", "ss_100C_1v60", "--cells", "sky130_fd_sc_hd__einvn_1", "--lib"])
        .arg(&lib)
        .arg("--build")
        .arg(dir.join("build"))
        .arg("--report")
        .arg(&report)
        .output()
        .unwrap();
    let text = std::fs::read_to_string(&report).unwrap();
    println!("{text}");
    assert!(!output.status.success());
    assert!(text.contains("result: miss, worst sky130_fd_sc_hd__einvn_1 A capacitance 20.048344 fF against the mean of its rise and fall 2.004834 fF"), "{text}");
    assert!(text.contains("| A | 20.048343750 | 2.004834375 |") && text.contains("| miss |"), "{text}");
    assert_eq!(text.matches("| miss |").count(), 1, "{text}");
}
