use std::path::{Path, PathBuf};

use scaledlib::characterise::CellResult;
use scaledlib::checks::fixed_points::{CellReport, PointRow, check_fixed_points, judge_library, slowest, worst_point};
use scaledlib::config::Corner;

const CELL: &str = "hand_cell";

use crate::common;

use common::tt;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/fixed_points").join(name)
}

fn library() -> String {
    std::fs::read_to_string(case("hand_cell.lib")).unwrap()
}

/// A build folder holding the hand-made results, as `characterise` leaves them.
fn build_dir(name: &str, results: Option<&str>) -> PathBuf {
    let build = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fixed_points").join(name);
    let _ = std::fs::remove_dir_all(&build);
    let folder = build.join("results").join("tt_025C_1v80");
    std::fs::create_dir_all(&folder).unwrap();
    if let Some(text) = results {
        std::fs::write(folder.join(format!("{CELL}.json")), text).unwrap();
    }
    build
}

fn results() -> CellResult {
    let text = std::fs::read_to_string(case("hand_cell.json")).unwrap();
    serde_json::from_str(&text).unwrap()
}

fn judge(text: &str, result: &CellResult) -> CellReport {
    let mut reports = judge_library(text, &tt(), std::slice::from_ref(result)).unwrap();
    assert_eq!(reports.len(), 1);
    reports.remove(0)
}

/// A point of the group without when.
fn row<'a>(report: &'a CellReport, table: &str, slew_ns: f64, load_pf: f64) -> &'a PointRow {
    when_row(report, None, table, slew_ns, load_pf)
}

fn when_row<'a>(report: &'a CellReport, when: Option<&str>, table: &str, slew_ns: f64, load_pf: f64) -> &'a PointRow {
    let found: Vec<&PointRow> = report
        .rows
        .iter()
        .filter(|row| row.when.as_deref() == when && row.table == table && row.slew_ns == slew_ns && row.load_pf == load_pf)
        .collect();
    assert_eq!(found.len(), 1, "{when:?} {table} at {slew_ns} ns, {load_pf} pF");
    found[0]
}

/// The report of the groups without when alone.
fn defaults(report: &CellReport) -> CellReport {
    CellReport { cell: report.cell.clone(), rows: report.rows.iter().filter(|row| row.when.is_none()).cloned().collect() }
}

/// Sets the slowest state's delay at one fixed point of a sweep, keeping the other states faster.
fn set_delay(result: &mut CellResult, sweep: usize, i: usize, j: usize, value: f64) {
    let states = &mut result.sweeps[sweep].states;
    let delays: Vec<f64> = states.iter().map(|state| state.fixed_delay[i][j]).collect();
    let slowest = slowest(&delays).unwrap();
    for state in states.iter_mut() {
        state.fixed_delay[i][j] = 0.8 * value;
    }
    states[slowest].fixed_delay[i][j] = value;
}

fn remove_all_tables(text: &str, name: &str) -> String {
    let mut text = text.to_string();
    while text.contains(&format!("                {name} (")) {
        text = remove_table(&text, name);
    }
    text
}

fn remove_table(text: &str, name: &str) -> String {
    let start = text.find(&format!("                {name} (")).unwrap();
    let end = start + text[start..].find("                }\n").unwrap() + "                }\n".len();
    format!("{}{}", &text[..start], &text[end..])
}

fn table_text(text: &str, name: &str) -> String {
    let start = text.find(&format!("                {name} (")).unwrap();
    let end = start + text[start..].find("                }\n").unwrap() + "                }\n".len();
    text[start..end].to_string()
}

fn fails(text: &str, result: &CellResult) -> String {
    match judge_library(text, &tt(), std::slice::from_ref(result)) {
        Ok(_) => panic!("accepted:\n{text}"),
        Err(error) => format!("{error:#}"),
    }
}

// the hand-made case

#[test]
fn hand_made_case_passes() {
    let report = judge(&library(), &results());
    assert_eq!(report.rows.len(), 48);
    assert_eq!(defaults(&report).rows.len(), 16);
    assert!(report.passed(), "{}", report.line());
    let worst = worst_point(&report.rows).unwrap();
    assert_eq!((worst.table.as_str(), worst.slew_ns, worst.load_pf), ("cell_fall", 0.6, 0.06));
    assert_eq!(
        report.line(),
        "pass hand_cell: worst fixed point A combinational cell_fall at 0.6000 ns, 0.06000 pF: -3.00% (-3.02 ps, allowed 5.04 ps)"
    );
}

#[test]
fn one_point_against_a_hand_calculation() {
    // cell_rise in the last interval of both axes, a third of the way in:
    // (4/9) 0.08 + (2/9) 0.13 + (2/9) 0.15 + (1/9) 0.23 = 1.11/9 ns against 0.125 ns simulated
    let report = judge(&library(), &results());
    let point = row(&report, "cell_rise", 0.6, 0.06);
    assert!((point.table_ns - 1.11 / 9.0).abs() < 1e-12);
    assert_eq!(point.simulated_ns, 0.125);
    assert!((point.error_pct() - 100.0 * (1.11 / 9.0 - 0.125) / 0.125).abs() < 1e-9);
    assert!((point.error_pct() + 4.0 / 3.0).abs() < 1e-9);
}

#[test]
fn slowest_state_and_its_own_slew() {
    // at 0.2 ns, 0.02 pF the second state is the slower one, and the first has the larger slew
    let report = judge(&library(), &results());
    assert_eq!(row(&report, "cell_rise", 0.2, 0.02).simulated_ns, 0.0374);
    assert_eq!(row(&report, "rise_transition", 0.2, 0.02).simulated_ns, 0.05051);
    assert_eq!(row(&report, "cell_rise", 0.2, 0.06).simulated_ns, 0.08277);
    assert_eq!(row(&report, "rise_transition", 0.2, 0.06).simulated_ns, 0.10458);

    let mut reversed = results();
    for sweep in &mut reversed.sweeps {
        sweep.states.reverse();
    }
    let again = judge(&library(), &reversed);
    assert_eq!(defaults(&again).rows, defaults(&report).rows);
    for row in &report.rows {
        assert_eq!(again.rows.iter().filter(|other| *other == row).count(), 1, "{row:?}");
    }
}

#[test]
fn slowest_in_both_orders() {
    assert_eq!(slowest(&[0.1, 0.3, 0.2]), Some(1));
    assert_eq!(slowest(&[0.3, 0.1]), Some(0));
    assert_eq!(slowest(&[0.1, 0.3]), Some(1));
    assert_eq!(slowest(&[]), None);
}

// bound

#[test]
fn just_past_five_percent_fails() {
    let table = 1.11 / 9.0;
    for (simulated, passes) in [
        (table / 1.0501, false),
        (table / 1.0499, true),
        (table / 0.9499, false),
        (table / 0.9501, true),
    ] {
        let mut result = results();
        set_delay(&mut result, 0, 1, 1, simulated);
        let report = defaults(&judge(&library(), &result));
        assert!(row(&report, "cell_rise", 0.6, 0.06).allowed_ns() > 0.002);
        assert_eq!(report.passed(), passes, "{}", report.line());
        if !passes {
            assert!(report.line().starts_with("FAIL hand_cell: worst fixed point A combinational cell_rise at 0.6000 ns, 0.06000 pF"));
        }
    }
}

#[test]
fn just_past_two_ps_fails() {
    let table = 0.34 / 9.0;
    for (simulated, passes) in [
        (table - 0.00201, false),
        (table - 0.00199, true),
        (table + 0.00201, false),
        (table + 0.00199, true),
    ] {
        let mut result = results();
        set_delay(&mut result, 0, 0, 0, simulated);
        let report = defaults(&judge(&library(), &result));
        assert_eq!(row(&report, "cell_rise", 0.2, 0.02).allowed_ns(), 0.002);
        assert_eq!(report.passed(), passes, "{}", report.line());
    }
}

fn point(simulated_ns: f64, table_ns: f64) -> PointRow {
    PointRow {
        related_pin: "A".into(),
        timing_type: "combinational".into(),
        timing_sense: "negative_unate".into(),
        when: None,
        table: "cell_rise".into(),
        slew_ns: 0.2,
        load_pf: 0.02,
        simulated_ns,
        table_ns,
    }
}

#[test]
fn worst_point_in_both_orders() {
    // 15% on a 10 ps delay uses 75% of its 2 ps floor, and 4% on 1 ns uses 80% of its bound
    let small = point(0.010, 0.0115);
    let large = point(1.0, 0.96);
    for rows in [[small.clone(), large.clone()], [large.clone(), small.clone()]] {
        assert_eq!(worst_point(&rows), Some(&large));
    }
    let missing = point(f64::NAN, 0.1);
    for rows in [[missing.clone(), large.clone()], [large.clone(), missing.clone()]] {
        assert!(worst_point(&rows).unwrap().simulated_ns.is_nan());
    }
    assert_eq!(worst_point(&[]), None);
    assert!(!missing.passed());
    assert!(!CellReport { cell: CELL.into(), rows: Vec::new() }.passed());
}

// interpolation

#[test]
fn interpolation_off_the_grid_in_both_axes() {
    let mut result = results();
    result.sweeps[0].fixed_1 = vec![0.05, 1.3];
    result.sweeps[0].fixed_2 = vec![0.005, 0.13];
    let report = judge(&library(), &result);

    // below both axes, a sixth of the first interval out: ((49) 0.02 - (7) 0.04 - (7) 0.05 + 0.08) / 36
    assert!((row(&report, "cell_rise", 0.05, 0.005).table_ns - 0.43 / 36.0).abs() < 1e-12);
    // above both axes, half the last interval out: 0.25 (0.08) - 0.75 (0.13) - 0.75 (0.15) + 2.25 (0.23)
    assert!((row(&report, "cell_rise", 1.3, 0.13).table_ns - 0.3275).abs() < 1e-12);
    // below in slew and above in load, and the reverse
    assert!((row(&report, "cell_rise", 0.05, 0.13).table_ns - 0.1325).abs() < 1e-12);
    assert!((row(&report, "cell_rise", 1.3, 0.005).table_ns - 0.22 / 3.0).abs() < 1e-12);
}

// missing, doubled and misnamed tables

#[test]
fn missing_table_fails() {
    let error = fails(&remove_table(&library(), "rise_transition"), &results());
    assert!(error.contains("0 rise_transition tables"), "{error}");
}

#[test]
fn table_present_twice_fails() {
    let text = library();
    let doubled = text.replacen(&table_text(&text, "cell_fall"), &table_text(&text, "cell_fall").repeat(2), 1);
    let error = fails(&doubled, &results());
    assert!(error.contains("2 cell_fall tables"), "{error}");
}

#[test]
fn swapped_table_name_fails() {
    // the rising sweep's slew table written as fall_transition
    let text = library().replace("rise_transition (", "fall_transition (");
    fails(&text, &results());

    // and the same with the rising sweep alone, so no name is doubled
    let mut rising = results();
    rising.sweeps.retain(|sweep| sweep.output_rises);
    let alone = remove_all_tables(&remove_all_tables(&library(), "cell_fall"), "fall_transition");
    assert_eq!(judge(&alone, &rising).rows.len(), 24);
    let error = fails(&alone.replace("rise_transition (", "fall_transition ("), &rising);
    assert!(error.contains("0 rise_transition tables"), "{error}");
    let error = fails(&alone.replace("cell_rise (", "cell_fall ("), &rising);
    assert!(error.contains("0 cell_rise tables"), "{error}");
}

#[test]
fn table_without_a_sweep_fails() {
    let mut rising = results();
    rising.sweeps.retain(|sweep| sweep.output_rises);
    let error = fails(&library(), &rising);
    assert!(error.contains("cell_fall table that no sweep accounts for"), "{error}");

    let text = library();
    let extra = format!(
        "            timing () {{\n{}                related_pin : \"B\";\n                timing_sense : \"negative_unate\";\n                timing_type : \"combinational\";\n            }}\n",
        table_text(&text, "cell_rise")
    );
    let with_b = text.replacen("            timing () {\n", &format!("{extra}            timing () {{\n"), 1);
    let error = fails(&with_b, &results());
    assert!(error.contains("related to B"), "{error}");
}

#[test]
fn missing_group_or_cell_fails() {
    let text = library();
    for (from, to) in [
        ("timing_sense : \"negative_unate\"", "timing_sense : \"positive_unate\""),
        ("related_pin : \"A\"", "related_pin : \"B\""),
        ("timing_type : \"combinational\"", "timing_type : \"three_state_enable\""),
        ("                timing_type : \"combinational\";\n", ""),
        ("pin (\"Y\")", "pin (\"Z\")"),
        ("cell (\"hand_cell\")", "cell (\"other_cell\")"),
    ] {
        assert!(text.contains(from), "{from}");
        fails(&text.replace(from, to), &results());
    }
    let twice = text.replacen("timing () {", "timing () {\n                related_pin : \"A\";", 1);
    fails(&twice, &results());
}

#[test]
fn cell_without_results_in_the_library_fails() {
    let text = library();
    let start = text.find("    cell (").unwrap();
    let end = text.rfind("}\n").unwrap();
    let other = text[start..end].replace("cell (\"hand_cell\")", "cell (\"other_cell\")");
    let both = format!("{}{other}}}\n", &text[..end]);
    let error = fails(&both, &results());
    assert!(error.contains("other_cell"), "{error}");
}

// garbled input

#[test]
fn garbled_numbers_fail() {
    let text = library();
    for (from, to) in [
        ("\"0.04, 0.08, 0.15\"", "\"0.04, 0.0.8, 0.15\""),
        ("\"0.04, 0.08, 0.15\"", "\"0.04, nan, 0.15\""),
        ("\"0.04, 0.08, 0.15\"", "\"0.04, , 0.15\""),
        ("\"0.04, 0.08, 0.15\"", "\"0.04, 0.08\""),
        ("\"0.04, 0.08, 0.15\", \\", "0.04, 0.08, 0.15, \\"),
        ("\"0.05, 0.09, 0.18\", \\\n                        \"0.09, 0.14, 0.25\"", "\"0.05, 0.09, 0.18\""),
        ("index_1(\"0.1, 0.4, 1.0\")", "index_1(\"0.4, 0.1, 1.0\")"),
        ("index_2(\"0.01, 0.04, 0.1\")", "index_2(\"0.01, 0.04, 0.1x\")"),
        ("index_2(\"0.01, 0.04, 0.1\")", "index_2(\"0.01\")"),
        ("index_2(\"0.01, 0.04, 0.1\");\n", ""),
        ("nom_voltage : 1.8000000000", "nom_voltage : 1.8V"),
        ("time_unit : \"1ns\"", "time_unit : \"1ps\""),
        ("capacitive_load_unit(1.0000000000, \"pf\")", "capacitive_load_unit(1.0000000000, \"ff\")"),
        ("values(\"0.03, 0.07, 0.16\", \\", "values(\"0.03, 0.07, 0.16\" \\"),
        ("    cell (\"hand_cell\") {\n", "    cell (\"hand_cell\") {\n    }\n"),
    ] {
        assert!(text.contains(from), "{from}");
        fails(&text.replacen(from, to, 1), &results());
    }
}

#[test]
fn garbled_results_fail() {
    let changes: [fn(&mut CellResult); 9] = [
        |result| result.sweeps[0].states[1].fixed_delay[0][1] = f64::NAN,
        |result| result.sweeps[1].states[0].fixed_transition[1][1] = -0.01,
        |result| result.sweeps[1].states[0].fixed_transition[1][1] = f64::INFINITY,
        |result| {
            result.sweeps[0].states[0].fixed_delay[1].pop();
        },
        |result| result.sweeps[0].fixed_2.push(0.08),
        |result| result.sweeps[0].fixed_1[0] = -0.2,
        |result| result.sweeps[0].states.clear(),
        |result| result.sweeps.clear(),
        |result| result.sweeps[1].output_rises = true,
    ];
    for (index, change) in changes.iter().enumerate() {
        let mut result = results();
        change(&mut result);
        assert!(judge_library(&library(), &tt(), &[result]).is_err(), "change {index}");
    }
}

#[test]
fn library_of_another_corner_fails() {
    let ss = Corner {
        name: "ss_100C_1v60".into(),
        process: "ss".into(),
        vdd: 1.6,
        temp: 100.0,
        ageing: None,
    };
    let error = judge_library(&library(), &ss, &[results()]).unwrap_err();
    assert!(format!("{error:#}").contains("corner ss_100C_1v60"), "{error:#}");
    fails(&library().replace("nom_temperature : 25.000000000", "nom_temperature : 100.00000000"), &results());
}

// files

#[test]
fn from_files_in_a_build_folder() {
    let text = std::fs::read_to_string(case("hand_cell.json")).unwrap();
    let build = build_dir("files", Some(&text));
    let reports = check_fixed_points(&tt(), &case("hand_cell.lib"), &build, &[CELL.to_string()]).unwrap();
    assert_eq!(reports.len(), 1);
    assert!(reports[0].passed());
}

#[test]
fn missing_or_garbled_files_fail() {
    let lib = case("hand_cell.lib");
    let cells = [CELL.to_string()];
    assert!(check_fixed_points(&tt(), &lib, &build_dir("no_results", None), &cells).is_err());

    let text = std::fs::read_to_string(case("hand_cell.json")).unwrap();
    let cut = &text[..text.len() / 2];
    assert!(check_fixed_points(&tt(), &lib, &build_dir("cut_results", Some(cut)), &cells).is_err());

    let build = build_dir("no_lib", Some(&text));
    assert!(check_fixed_points(&tt(), &case("nokit.lib"), &build, &cells).is_err());
    let twice = [CELL.to_string(), CELL.to_string()];
    assert!(check_fixed_points(&tt(), &lib, &build, &twice).is_err());
}

// three-state cell with a disable group

fn einv_library() -> String {
    std::fs::read_to_string(case("hand_einv.lib")).unwrap()
}

fn einv_results() -> CellResult {
    let text = std::fs::read_to_string(case("hand_einv.json")).unwrap();
    serde_json::from_str(&text).unwrap()
}

fn disable_rows(report: &CellReport) -> Vec<&PointRow> {
    report.rows.iter().filter(|row| row.timing_type == "three_state_disable").collect()
}

fn disable_row<'a>(report: &'a CellReport, table: &str, slew_ns: f64, load_pf: f64) -> &'a PointRow {
    let found: Vec<&PointRow> =
        disable_rows(report).into_iter().filter(|row| row.table == table && row.slew_ns == slew_ns && row.load_pf == load_pf).collect();
    assert_eq!(found.len(), 1, "{table} at {slew_ns} ns, {load_pf} pF");
    found[0]
}

/// The disable timing group of the hand library, closing line included.
fn disable_group_text(text: &str) -> String {
    let start = text.rfind("            timing () {\n").unwrap();
    let end = start + text[start..].find("\n            }\n").unwrap() + "\n            }\n".len();
    assert!(text[start..end].contains("three_state_disable"));
    text[start..end].to_string()
}

#[test]
fn three_state_case_passes() {
    let report = judge(&einv_library(), &einv_results());
    assert!(report.passed(), "{}", report.line());
    assert_eq!(report.rows.len(), 10);

    // each run's fixed slews at the first and last load of its own edge's table
    let rows = disable_rows(&report);
    assert_eq!(rows.len(), 8);
    for row in &rows {
        let loads = if row.table == "cell_rise" { [0.002, 0.0095] } else { [0.0021, 0.0096] };
        assert!(loads.contains(&row.load_pf), "{row:?}");
        assert!([0.02, 0.04].contains(&row.slew_ns), "{row:?}");
    }
}

#[test]
fn disable_point_against_a_hand_calculation() {
    // halfway between 40 and 80 ps, against 61.2 ps run: -1.2 ps of an allowed 5% of 61.2 ps
    let report = judge(&einv_library(), &einv_results());
    let point = disable_row(&report, "cell_rise", 0.04, 0.0095);
    assert!((point.table_ns - 0.060).abs() < 1e-12);
    assert_eq!(point.simulated_ns, 0.0612);
    assert!((point.error_ns() + 0.0012).abs() < 1e-12);
    assert!((point.allowed_ns() - 0.00306).abs() < 1e-12);

    // 1 to Z, halfway between 25 and 21 ps, against 23.3 ps, within the 2 ps floor
    let point = disable_row(&report, "cell_fall", 0.02, 0.0021);
    assert!((point.table_ns - 0.023).abs() < 1e-12);
    assert_eq!(point.allowed_ns(), 0.002);
}

#[test]
fn disable_just_past_five_percent_fails() {
    for (simulated, passes) in [
        (0.060 / 1.0501, false),
        (0.060 / 1.0499, true),
        (0.060 / 0.9499, false),
        (0.060 / 0.9501, true),
    ] {
        let mut result = einv_results();
        result.disable[0].fixed_delays[1] = simulated;
        let report = judge(&einv_library(), &result);
        assert!(disable_row(&report, "cell_rise", 0.04, 0.002).allowed_ns() > 0.002);
        assert_eq!(report.passed(), passes, "{}", report.line());
        for load in [0.002, 0.0095] {
            assert_eq!(disable_row(&report, "cell_rise", 0.04, load).passed(), passes, "{load} pF");
        }
        if !passes {
            assert!(report.line().starts_with("FAIL hand_einv: worst fixed point TE_B three_state_disable cell_rise at 0.0400 ns"), "{}", report.line());
        }
    }
}

#[test]
fn disable_table_not_flat_fails_at_the_last_load() {
    // 50 ps instead of 40 at the last load of the middle slew
    let text = einv_library().replacen("\"0.04, 0.04, 0.04\"", "\"0.04, 0.04, 0.05\"", 1);
    assert!(fails(&text, &einv_results()).contains("not flat"));
}

#[test]
fn disable_table_with_a_bump_at_a_middle_load_fails() {
    let text = einv_library().replacen("\"0.04, 0.04, 0.04\"", "\"0.04, 0.05, 0.04\"", 1);
    assert!(fails(&text, &einv_results()).contains("not flat"));
}

#[test]
fn disable_transition_must_be_the_scalar_0() {
    let text = einv_library();
    let scalar = "                rise_transition (\"scalar\") {\n                    values(\"0.000000000\");\n                }\n";
    assert!(text.contains(scalar));
    for changed in [
        text.replace(scalar, &scalar.replace("0.000000000", "0.01")),
        text.replace(scalar, &scalar.replace("\"scalar\"", "\"delay_template_1x1\"")),
        text.replace(scalar, &scalar.replace("values(\"0.000000000\")", "values(\"0, 0\")")),
        text.replace(scalar, ""),
        text.replace(scalar, &scalar.repeat(2)),
        text.replace("fall_transition (\"scalar\") {", "rise_transition (\"scalar\") {"),
    ] {
        let error = fails(&changed, &einv_results());
        assert!(error.contains("three_state_disable"), "{error}");
    }
}

#[test]
fn missing_or_doubled_disable_group_fails() {
    let text = einv_library();
    let group = disable_group_text(&text);
    let error = fails(&text.replace(&group, ""), &einv_results());
    assert!(error.contains("0 timing groups"), "{error}");
    let error = fails(&text.replace(&group, &group.repeat(2)), &einv_results());
    assert!(error.contains("2 timing groups"), "{error}");

    // the group under another sense or related pin is not the run's
    for (from, to) in [("\"positive_unate\"", "\"negative_unate\""), ("related_pin : \"TE_B\";\n                timing_sense : \"positive", "related_pin : \"A\";\n                timing_sense : \"positive")] {
        let moved = text.replace(&group, &group.replace(from, to));
        assert_ne!(moved, text, "{from}");
        fails(&moved, &einv_results());
    }

    // a group that no run accounts for
    let mut without = einv_results();
    without.disable.clear();
    let error = fails(&text, &without);
    assert!(error.contains("no sweep accounts for"), "{error}");
}

#[test]
fn swapped_disable_tables_fail_by_value() {
    let text = einv_library();
    let group = disable_group_text(&text);
    let swapped = group.replace("cell_rise (", "swap (").replace("cell_fall (", "cell_rise (").replace("swap (", "cell_fall (");
    let report = judge(&text.replace(&group, &swapped), &einv_results());
    assert!(!report.passed(), "{}", report.line());

    // 0 to Z at 0.02 ns reads the 1 to Z table: 23 ps against 34.5 ps
    let point = disable_row(&report, "cell_rise", 0.02, 0.0021);
    assert!((point.table_ns - 0.023).abs() < 1e-12 && !point.passed(), "{point:?}");

    // and the same with the runs' edges swapped instead
    let mut result = einv_results();
    for run in &mut result.disable {
        run.output_rises = !run.output_rises;
    }
    assert!(!judge(&text, &result).passed());
}

#[test]
fn garbled_disable_results_fail() {
    let changes: [fn(&mut CellResult); 5] = [
        |result| result.disable[0].fixed_delays[1] = f64::NAN,
        |result| {
            result.disable[1].fixed_delays.pop();
        },
        |result| {
            result.disable[0].fixed_slews.clear();
            result.disable[0].fixed_delays.clear();
        },
        |result| result.disable[1].fixed_slews[0] = f64::INFINITY,
        |result| result.disable[1].output_rises = true,
    ];
    for (index, change) in changes.iter().enumerate() {
        let mut result = einv_results();
        change(&mut result);
        assert!(judge_library(&einv_library(), &tt(), &[result]).is_err(), "change {index}");
    }
}

// groups with when, one per side state

const FIRST_WHEN: &str = "when : \"B&!C\";";
const SECOND_WHEN: &str = "when : \"!B&C\";";
const FIRST_SDF: &str = "sdf_cond : \"B == 1'b1 && C == 1'b0\";";
const SECOND_SDF: &str = "sdf_cond : \"B == 1'b0 && C == 1'b1\";";

/// The timing group of the hand library whose when is `when`, closing line included.
fn when_group_text(text: &str, when: &str) -> String {
    let at = text.find(when).unwrap();
    let start = text[..at].rfind("            timing () {\n").unwrap();
    let end = at + text[at..].find("\n            }\n").unwrap() + "\n            }\n".len();
    text[start..end].to_string()
}

#[test]
fn each_when_group_against_its_own_state() {
    let report = judge(&library(), &results());
    let first = Some("B&!C");
    let second = Some("!B&C");

    // at 0.2 ns, 0.02 pF the second state is the slower, at 0.2 ns, 0.06 pF the first
    assert_eq!(when_row(&report, first, "cell_rise", 0.2, 0.02).simulated_ns, 0.02992);
    assert_eq!(when_row(&report, second, "cell_rise", 0.2, 0.02).simulated_ns, 0.0374);
    assert_eq!(row(&report, "cell_rise", 0.2, 0.02).simulated_ns, 0.0374);
    assert_eq!(when_row(&report, first, "cell_rise", 0.2, 0.06).simulated_ns, 0.08277);
    assert_eq!(when_row(&report, second, "cell_rise", 0.2, 0.06).simulated_ns, 0.06622);
    assert_eq!(row(&report, "cell_rise", 0.2, 0.06).simulated_ns, 0.08277);

    // each state's own slew, the larger of them or not
    assert_eq!(when_row(&report, first, "rise_transition", 0.2, 0.02).simulated_ns, 0.06566);
    assert_eq!(when_row(&report, second, "rise_transition", 0.2, 0.02).simulated_ns, 0.05051);
    assert_eq!(when_row(&report, second, "fall_transition", 0.6, 0.06).simulated_ns, 0.11937);

    for when in [first, second] {
        assert_eq!(report.rows.iter().filter(|row| row.when.as_deref() == when).count(), 16);
    }
    assert!(report.rows.iter().all(|row| row.timing_sense == "negative_unate"));
}

#[test]
fn when_point_against_a_hand_calculation() {
    // the first state's cell_rise a third into the last intervals:
    // (4/9) 0.08 + (2/9) 0.15 + (2/9) 0.13 + (1/9) 0.02 = 0.9/9 ns against 0.1 ns simulated
    let report = judge(&library(), &results());
    let point = when_row(&report, Some("B&!C"), "cell_rise", 0.6, 0.06);
    assert!((point.table_ns - 0.9 / 9.0).abs() < 1e-12, "{point:?}");
    assert_eq!(point.simulated_ns, 0.1);
    assert!(point.passed());
}

#[test]
fn swapped_when_strings_fail_by_value() {
    let text = library()
        .replace(FIRST_WHEN, "swap_when")
        .replace(SECOND_WHEN, FIRST_WHEN)
        .replace("swap_when", SECOND_WHEN)
        .replace(FIRST_SDF, "swap_sdf")
        .replace(SECOND_SDF, FIRST_SDF)
        .replace("swap_sdf", SECOND_SDF);
    let report = judge(&text, &results());
    assert!(!report.passed(), "{}", report.line());
    assert!(defaults(&report).passed());

    // the first state's 29.92 ps read from the second state's table, which gives 37.4 ps
    let point = when_row(&report, Some("B&!C"), "cell_rise", 0.2, 0.02);
    assert!((point.table_ns - 0.0374).abs() < 1e-6 && !point.passed(), "{point:?}");
    assert!(report.line().starts_with("FAIL hand_cell: worst fixed point A combinational when "), "{}", report.line());
}

#[test]
fn when_group_of_no_state_fails() {
    let text = library().replace(FIRST_WHEN, "when : \"B&C\";").replace(FIRST_SDF, "sdf_cond : \"B == 1'b1 && C == 1'b1\";");
    let error = fails(&text, &results());
    assert!(error.contains("is no side state of the arc"), "{error}");
}

#[test]
fn state_without_its_when_group_fails() {
    let text = library();
    let error = fails(&text.replace(&when_group_text(&text, SECOND_WHEN), ""), &results());
    assert!(error.contains("side state B=0/C=1") && error.contains("has no group with when"), "{error}");
}

#[test]
fn doubled_when_group_fails() {
    let text = library();
    let group = when_group_text(&text, FIRST_WHEN);
    let error = fails(&text.replace(&group, &group.repeat(2)), &results());
    assert!(error.contains("two groups with when"), "{error}");

    // the same state written another way
    let other = group.replace(FIRST_WHEN, "when : \"!C&B\";");
    let error = fails(&text.replace(&group, &format!("{group}{other}")), &results());
    assert!(error.contains("two groups with when"), "{error}");
}

#[test]
fn when_naming_a_pin_outside_the_cell_fails() {
    let text = library().replace(FIRST_WHEN, "when : \"B&!D\";").replace(FIRST_SDF, "sdf_cond : \"B == 1'b1 && D == 1'b0\";");
    let error = fails(&text, &results());
    assert!(error.contains("names D, which is not a pin of hand_cell"), "{error}");

    // the sdf_cond alone naming it
    let text = library().replace(FIRST_SDF, "sdf_cond : \"B == 1'b1 && D == 1'b0\";");
    let error = fails(&text, &results());
    assert!(error.contains("names D"), "{error}");
}

#[test]
fn when_naming_the_related_or_output_pin_fails() {
    for (when, sdf) in [("A&B&!C", "A == 1'b1 && B == 1'b1 && C == 1'b0"), ("Y&B&!C", "Y == 1'b1 && B == 1'b1 && C == 1'b0")] {
        let text = library().replace(FIRST_WHEN, &format!("when : \"{when}\";")).replace(FIRST_SDF, &format!("sdf_cond : \"{sdf}\";"));
        let error = fails(&text, &results());
        assert!(error.contains("side pins are B, C"), "{error}");
    }
}

#[test]
fn when_of_two_states_fails() {
    let text = library().replace(FIRST_WHEN, "when : \"B\";").replace(FIRST_SDF, "sdf_cond : \"B == 1'b1\";");
    let error = fails(&text, &results());
    assert!(error.contains("allows 2 side states, not one"), "{error}");
}

#[test]
fn sdf_cond_must_hold_the_state_of_its_when() {
    let text = library();
    for changed in [
        text.replace(FIRST_SDF, SECOND_SDF),
        text.replace(FIRST_SDF, "sdf_cond : \"B == 1'b1\";"),
        text.replace(&format!("{FIRST_SDF}\n"), ""),
        text.replace(&format!("{FIRST_WHEN}\n"), ""),
        text.replace(FIRST_SDF, "sdf_cond : \"B = 1'b1 && C == 1'b0\";"),
        text.replace(FIRST_SDF, "sdf_cond : \"B == 1'b1 && C == 1'bx\";"),
        text.replace(FIRST_SDF, "sdf_cond : \"B == 1'b1 && B == 1'b0\";"),
        text.replace(FIRST_SDF, &format!("{FIRST_SDF}\n                {FIRST_SDF}")),
    ] {
        assert_ne!(changed, text);
        fails(&changed, &results());
    }
}

#[test]
fn garbled_when_fails() {
    let text = library();
    for when in ["B&&!C", "B&!", "(B&!C", "B&!C)", "B&!C;x", "B$C", ""] {
        let changed = text.replace(FIRST_WHEN, &format!("when : \"{when}\";"));
        fails(&changed, &results());
    }
    fails(&text.replace(FIRST_WHEN, &format!("{FIRST_WHEN}\n                {FIRST_WHEN}")), &results());
}

#[test]
fn when_group_on_an_edge_of_one_state_fails() {
    // both sweeps keep only their first state, and the library still holds its group with when
    let mut single = results();
    for sweep in &mut single.sweeps {
        sweep.states.truncate(1);
    }
    let text = library();
    let without_second = text.replace(&when_group_text(&text, SECOND_WHEN), "");
    let error = fails(&without_second, &single);
    assert!(error.contains("that edge of the arc has one side state"), "{error}");

    // with no group with when, the group without when is judged against that state alone
    let bare = without_second.replace(&when_group_text(&without_second, FIRST_WHEN), "");
    let report = judge(&bare, &single);
    assert_eq!(report.rows.len(), 16);
    assert!(report.rows.iter().all(|row| row.when.is_none()));
    assert_eq!(row(&report, "cell_rise", 0.2, 0.02).simulated_ns, 0.02992);
}

#[test]
fn garbled_side_states_fail() {
    let changes: [fn(&mut CellResult); 2] = [
        |result| result.sweeps[0].states[1].side = result.sweeps[0].states[0].side.clone(),
        |result| result.sweeps[0].states[1].side[0].0 = "A".into(),
    ];
    for (index, change) in changes.iter().enumerate() {
        let mut result = results();
        change(&mut result);
        assert!(judge_library(&library(), &tt(), &[result]).is_err(), "change {index}");
    }
}
