use std::path::PathBuf;

use scaledlib::checks::threestate::{
    Edge, EdgeThresholds, Point, Row, Stimulus, Thresholds, judge, measure, plan, read_library, read_testbench, table_points,
    three_state_tables,
};
use scaledlib::liberty::Table;

const CELL: &str = "sky130_fd_sc_hd__einvn_1";

use crate::common;

use crate::common::{ss, ss_aged, tt};

fn run_dir(name: &str) -> PathBuf {
    common::run_dir("threestate", name)
}

use common::root;

fn einvn_1_testbench() -> PathBuf {
    root("tests/cases/threestate/sky130_fd_sc_hd__einvn_1.sp")
}

fn standard_thresholds() -> Thresholds {
    let edge = EdgeThresholds {
        input_pct: 50.0,
        output_pct: 50.0,
        slew_lower_pct: 20.0,
        slew_upper_pct: 80.0,
    };
    Thresholds {
        rise: edge.clone(),
        fall: edge,
    }
}

// judging

fn row(table: &str, library_ns: f64, spice_ns: f64) -> Row {
    Row {
        point: Point {
            arc: "A to Z combinational".into(),
            table: table.into(),
            place: "between".into(),
            slew_ns: 0.2,
            index_pf: 0.01,
            external_pf: 0.0084,
            library_ns,
            stimulus: Stimulus::loaded(0, 0.2, 0.0084),
        },
        spice_ns,
    }
}

#[test]
fn just_past_five_percent_fails() {
    // 5% of 200 ps is 10 ps, above the 2 ps floor
    assert!(!judge("tt", CELL, vec![row("cell_rise", 0.2101, 0.2), row("cell_fall", 0.1, 0.1)]).passed());
    assert!(!judge("tt", CELL, vec![row("cell_rise", 0.1899, 0.2)]).passed());
    assert!(judge("tt", CELL, vec![row("cell_rise", 0.2099, 0.2), row("cell_fall", 0.1, 0.1)]).passed());
    assert!(judge("tt", CELL, vec![row("cell_rise", 0.1901, 0.2)]).passed());
}

#[test]
fn just_past_two_picoseconds_fails() {
    // 5% of 20 ps is 1 ps, so the 2 ps floor holds
    assert!(!judge("tt", CELL, vec![row("fall_transition", 0.02201, 0.02)]).passed());
    assert!(!judge("tt", CELL, vec![row("fall_transition", 0.01799, 0.02)]).passed());
    let inside = judge("tt", CELL, vec![row("fall_transition", 0.02199, 0.02)]);
    assert!(inside.passed(), "{}", inside.table());
    assert!(judge("tt", CELL, vec![row("fall_transition", 0.01801, 0.02)]).passed());
}

#[test]
fn worst_in_both_orders() {
    // 3 ps over 300 ps uses a fifth of its bound, 1.5 ps over 20 ps three quarters
    let small = row("cell_rise", 0.303, 0.3);
    let large = row("cell_fall", 0.0185, 0.02);
    for rows in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
        let report = judge("tt", CELL, rows);
        assert_eq!(report.worst_row().unwrap().point.table, "cell_fall");
        assert!((report.worst_ratio - 0.75).abs() < 1e-9);
        assert!(report.passed());
    }
    let missed = row("rise_transition", 0.33, 0.3);
    for rows in [vec![small.clone(), missed.clone()], vec![missed.clone(), small.clone()]] {
        let report = judge("tt", CELL, rows);
        assert_eq!(report.worst_row().unwrap().point.table, "rise_transition");
        assert!(!report.passed());
        let misses: Vec<String> = report.table().lines().filter(|line| line.starts_with("miss: ")).map(String::from).collect();
        assert_eq!(misses.len(), 1, "{misses:?}");
        assert!(misses[0].contains("rise_transition"), "{}", misses[0]);
    }
}

#[test]
fn no_rows_or_a_nan_fails() {
    assert!(!judge("tt", CELL, Vec::new()).passed());
    assert!(!judge("tt", CELL, vec![row("cell_rise", 0.1, 0.1), row("cell_fall", 0.1, f64::NAN)]).passed());
    assert!(!judge("tt", CELL, vec![row("cell_rise", f64::NAN, 0.1), row("cell_fall", 0.1, 0.1)]).passed());
}

// library reading

const INDEX_1: &str = "0.01, 0.05, 0.2, 0.5";
const INDEX_2: &str = "0.002, 0.004, 0.01, 0.03";
const VALUES: [&str; 4] = [
    "0.010, 0.020, 0.040, 0.090",
    "0.015, 0.026, 0.047, 0.099",
    "0.030, 0.043, 0.066, 0.121",
    "0.060, 0.075, 0.102, 0.160",
];

fn timing(related: &str, kind: &str) -> String {
    let mut text = String::from("            timing () {\n");
    for name in ["cell_fall", "cell_rise", "fall_transition", "rise_transition"] {
        text.push_str(&format!(
            "                {name} (\"delay_template_4x4\") {{\n                    index_1(\"{INDEX_1}\");\n                    index_2(\"{INDEX_2}\");\n                    values(\"{}\", \\\n                        \"{}\", \\\n                        \"{}\", \\\n                        \"{}\");\n                }}\n",
            VALUES[0], VALUES[1], VALUES[2], VALUES[3]
        ));
    }
    text.push_str(&format!(
        "                related_pin : \"{related}\";\n                timing_sense : \"negative_unate\";\n                timing_type : \"{kind}\";\n            }}\n"
    ));
    text
}

fn liberty() -> String {
    format!(
        r#"library ("demo") {{
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    lu_table_template ("delay_template_4x4") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3, 4");
    }}
    cell ("sky130_fd_sc_hd__einvn_1") {{
        pin ("A") {{
            direction : "input";
            rise_capacitance : 0.0020;
            fall_capacitance : 0.0021;
        }}
        pin ("TE_B") {{
            direction : "input";
            rise_capacitance : 0.0023;
            fall_capacitance : 0.0024;
        }}
        pin ("Z") {{
            direction : "output";
            rise_capacitance : 0.0016;
            fall_capacitance : 0.0015;
            function : "(!A)";
            three_state : "(TE_B)";
{}{}        }}
    }}
}}
"#,
        timing("A", "combinational"),
        timing("TE_B", "three_state_enable")
    )
}

#[test]
fn library_is_read() {
    let cell = read_library(&liberty(), &tt(), CELL).unwrap();
    assert_eq!(cell.output, "Z");
    assert_eq!((cell.rise_capacitance_pf, cell.fall_capacitance_pf), (0.0016, 0.0015));
    assert_eq!(cell.thresholds, standard_thresholds());
    let names: Vec<String> = cell
        .tables
        .iter()
        .map(|table| format!("{} {} {} {}", table.related_pin, table.timing_type, table.name, table.edge.word()))
        .collect();
    assert_eq!(
        names,
        [
            "A combinational cell_rise rise",
            "A combinational cell_fall fall",
            "A combinational rise_transition rise",
            "A combinational fall_transition fall",
            "TE_B three_state_enable cell_rise rise",
            "TE_B three_state_enable cell_fall fall",
            "TE_B three_state_enable rise_transition rise",
            "TE_B three_state_enable fall_transition fall",
        ]
    );
    assert_eq!(cell.tables[0].table.values[3], [0.060, 0.075, 0.102, 0.160]);
}

#[test]
fn thresholds_come_from_the_header() {
    let text = liberty()
        .replace("slew_lower_threshold_pct_fall : 20.000000000", "slew_lower_threshold_pct_fall : 10.0")
        .replace("output_threshold_pct_rise : 50.000000000", "output_threshold_pct_rise : 45.0");
    let thresholds = read_library(&text, &tt(), CELL).unwrap().thresholds;
    assert_eq!(thresholds.fall.slew_lower_pct, 10.0);
    assert_eq!(thresholds.rise.output_pct, 45.0);
    assert_eq!(thresholds.rise.slew_lower_pct, 20.0);
}

#[test]
fn garbled_or_missing_library_input_fails() {
    let text = liberty();
    let first_table = text.find("                cell_fall (").unwrap();
    let first_end = first_table + text[first_table..].find("                }\n").unwrap() + "                }\n".len();
    let without_table = format!("{}{}", &text[..first_table], &text[first_end..]);
    let swapped_axes = text
        .replace("variable_1 : \"input_net_transition\"", "variable_1 : \"load\"")
        .replace("variable_2 : \"total_output_net_capacitance\"", "variable_2 : \"input_net_transition\"")
        .replace("variable_1 : \"load\"", "variable_1 : \"total_output_net_capacitance\"");
    let broken = [
        ("missing cell", text.replace(CELL, "sky130_fd_sc_hd__einvp_2")),
        ("missing table", without_table),
        ("garbled value", text.replacen("0.043", "0.0x3", 1)),
        ("short row", text.replacen("0.030, 0.043, 0.066, 0.121", "0.030, 0.043, 0.066", 1)),
        ("missing row", text.replacen("\"0.060, 0.075, 0.102, 0.160\"", "", 1)),
        ("falling axis", text.replacen(INDEX_1, "0.01, 0.2, 0.05, 0.5", 1)),
        ("two index lists", text.replacen(&format!("index_2(\"{INDEX_2}\")"), "index_2(\"0.002, 0.004\", \"0.01, 0.03\")", 1)),
        ("swapped template axes", swapped_axes),
        ("missing template", text.replacen("lu_table_template (\"delay_template_4x4\")", "lu_table_template (\"delay_template_5x5\")", 1)),
        ("missing rise capacitance", text.replace("rise_capacitance : 0.0016;", "")),
        ("missing fall capacitance", text.replace("fall_capacitance : 0.0015;", "")),
        ("zero capacitance", text.replace("fall_capacitance : 0.0015;", "fall_capacitance : 0.0;")),
        ("no three-state pin", text.replace("three_state : \"(TE_B)\";", "")),
        ("other voltage", text.replace("nom_voltage : 1.8000000000", "nom_voltage : 1.6000000000")),
        ("other temperature", text.replace("nom_temperature : 25.000000000", "nom_temperature : 100.00000000")),
        ("time unit", text.replace("\"1ns\"", "\"1ps\"")),
        ("load unit", text.replace("\"pf\"", "\"ff\"")),
        ("slew derate", text.replace("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 0.5")),
        ("missing slew derate", text.replace("slew_derate_from_library : 1.0000000000;", "")),
        ("missing threshold", text.replace("input_threshold_pct_rise : 50.000000000;", "")),
        ("slew thresholds reversed", text.replace("slew_upper_threshold_pct_rise : 80.00000000", "slew_upper_threshold_pct_rise : 15.0")),
        ("arc twice", text.replace("related_pin : \"TE_B\"", "related_pin : \"A\"").replace("three_state_enable", "combinational")),
        ("half", text[..text.len() / 2].to_string()),
        ("empty", String::new()),
    ];
    for (what, text) in &broken {
        assert!(read_library(text, &tt(), CELL).is_err(), "{what} accepted");
    }
    assert!(read_library(&liberty(), &ss(), CELL).is_err(), "another corner accepted");
}

#[test]
fn disable_group_is_counted_and_left_to_the_disable_check() {
    let text = liberty().replace("three_state_enable", "three_state_disable");
    let library = read_library(&text, &tt(), CELL).unwrap();
    assert_eq!(library.disable_groups, 1);
    assert!(library.tables.iter().all(|table| table.timing_type == "combinational"));
    assert_eq!(read_library(&liberty(), &tt(), CELL).unwrap().disable_groups, 0);

    // the testbench's enable benches then have no table
    let testbench = read_testbench(&std::fs::read_to_string(einvn_1_testbench()).unwrap()).unwrap();
    assert!(plan(&library, &testbench).is_err());
}

/// The group of `timing` with a when and its sdf_cond, and its first cell_rise value changed.
fn with_when(timing: &str, when: &str, sdf_cond: &str) -> String {
    timing.replacen("0.015, 0.026", "0.999, 0.026", 1).replace(
        "                timing_type :",
        &format!("                when : \"{when}\";\n                sdf_cond : \"{sdf_cond}\";\n                timing_type :"),
    )
}

#[test]
fn when_groups_are_counted_and_only_the_default_is_judged() {
    let plain = timing("A", "combinational");
    let conditional = format!("{plain}{}{}", with_when(&plain, "TE_B", "TE_B == 1'b1"), with_when(&plain, "!TE_B", "TE_B == 1'b0"));
    let text = liberty().replacen(&plain, &conditional, 1);
    let library = read_library(&text, &tt(), CELL).unwrap();
    let reference = read_library(&liberty(), &tt(), CELL).unwrap();
    assert_eq!((library.when_groups, reference.when_groups), (2, 0));
    assert_eq!(library.tables.len(), reference.tables.len());
    for (read, expected) in library.tables.iter().zip(&reference.tables) {
        assert_eq!(read.table, expected.table);
    }
    assert!(library.tables.iter().all(|table| table.table.values[0][0] != 0.999));

    // the report names the count
    let mut report = judge("tt", CELL, vec![row("cell_rise", 0.2, 0.2)]);
    assert!(!report.table().contains("with when"));
    report.when_groups = library.when_groups;
    assert!(report.table().contains("\n2 timing groups with when read and not simulated here"), "{}", report.table());

    // with no group without when, the arc would go unjudged
    let alone = liberty().replacen(&plain, &with_when(&plain, "TE_B", "TE_B == 1'b1"), 1);
    let error = read_library(&alone, &tt(), CELL).unwrap_err();
    assert!(format!("{error:#}").contains("groups with when and none without"), "{error:#}");

    // a group with two whens is garbled
    let twice = with_when(&plain, "TE_B", "TE_B == 1'b1").replace("                when :", "                when : \"TE_B\";\n                when :");
    assert!(read_library(&liberty().replacen(&plain, &format!("{plain}{twice}"), 1), &tt(), CELL).is_err());
}

#[test]
fn interpolation_off_the_grid_in_the_last_interval() {
    let table = read_library(&liberty(), &tt(), CELL).unwrap().tables.remove(0).table;
    // halfway along the last slew interval and a quarter along the last load interval, between
    // corners 0.066, 0.121, 0.102 and 0.160: 0.375 * (0.066 + 0.102) + 0.125 * (0.121 + 0.160)
    let value = table.interpolate(0.35, 0.015);
    assert!((value - 0.098125).abs() < 1e-12, "{value}");
}

#[test]
fn grid_and_between_points() {
    let table = read_library(&liberty(), &tt(), CELL).unwrap().tables.remove(0).table;
    let [grid, between, largest] = table_points(&table).unwrap();
    assert_eq!(grid, (0.05, 0.004));
    assert_eq!(largest, (0.05, *table.index_2.last().unwrap()));
    assert!(largest.1 > grid.1);
    assert!((between.0 - 0.125).abs() < 1e-12 && (between.1 - 0.007).abs() < 1e-12, "{between:?}");

    let small = Table {
        index_1: vec![0.01, 0.02, 0.03],
        index_2: vec![0.001, 0.002, 0.003, 0.004],
        values: vec![vec![1.0; 4]; 3],
    };
    assert!(table_points(&small).is_err());
}

#[test]
fn plan_loads_each_edge_with_its_own_capacitance() {
    let library = read_library(&liberty(), &tt(), CELL).unwrap();
    let testbench = read_testbench(&std::fs::read_to_string(einvn_1_testbench()).unwrap()).unwrap();
    let points = plan(&library, &testbench).unwrap();
    assert_eq!(points.len(), 24);
    for point in &points {
        let bench = &testbench.benches[point.stimulus.bench];
        let rising = point.table.contains("rise");
        assert_eq!(bench.output_edge, if rising { Edge::Rise } else { Edge::Fall });
        assert_eq!(point.arc.starts_with("TE_B"), bench.related_pin == "TE_B");
        let own = if rising { 0.0016 } else { 0.0015 };
        assert!((point.external_pf - (point.index_pf - own)).abs() < 1e-15);
        assert_eq!(point.stimulus.load_pf, point.external_pf);
        assert_eq!(point.stimulus.slew_ns, point.slew_ns);
    }

    // grid point (0.05, 0.004) holds 0.026, and the middle of the second interval
    // on both axes is the mean of 0.026, 0.047, 0.043 and 0.066
    assert_eq!(points[0].place, "grid");
    assert_eq!(points[0].library_ns, 0.026);
    assert!((points[0].external_pf - 0.0024).abs() < 1e-15);
    assert!((points[1].library_ns - 0.0455).abs() < 1e-12);
    assert_eq!(points[2].place, "largest load");
    assert_eq!((points[2].slew_ns, points[2].index_pf), (0.05, 0.03));
    assert!((points[3].external_pf - 0.0025).abs() < 1e-15, "{:?}", points[3]);
}

#[test]
fn plan_needs_one_bench_per_table_and_a_table_per_bench() {
    let library = read_library(&liberty(), &tt(), CELL).unwrap();
    let text = std::fs::read_to_string(einvn_1_testbench()).unwrap();
    let without_bench = text.replace("*@ bench enable_z_fall", "* bench enable_z_fall");
    assert!(plan(&library, &read_testbench(&without_bench).unwrap()).is_err());
    let twice = format!("{text}*@ bench extra TE_B Z three_state_enable fall fall\nvextra extra_in 0 0\ncextra extra_out 0 1f\n");
    assert!(plan(&library, &read_testbench(&twice).unwrap()).is_err());
    let other = format!("{text}*@ bench extra A Z three_state_disable rise fall\nvextra extra_in 0 0\ncextra extra_out 0 1f\n");
    assert!(plan(&library, &read_testbench(&other).unwrap()).is_err());

    let mut low = library.clone();
    low.rise_capacitance_pf = 0.005;
    assert!(plan(&low, &read_testbench(&text).unwrap()).is_err(), "a negative load accepted");
}

#[test]
fn einvn_1_testbench_is_read() {
    let testbench = read_testbench(&std::fs::read_to_string(einvn_1_testbench()).unwrap()).unwrap();
    assert_eq!(testbench.ports.unwrap(), ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]);
    let benches: Vec<String> = testbench
        .benches
        .iter()
        .map(|bench| {
            format!(
                "{} {} {} {} {}",
                bench.related_pin,
                bench.output,
                bench.timing_type,
                bench.input_edge.word(),
                bench.output_edge.word()
            )
        })
        .collect();
    assert_eq!(
        benches,
        [
            "A Z combinational fall rise",
            "A Z combinational rise fall",
            "TE_B Z three_state_enable fall rise",
            "TE_B Z three_state_enable fall fall",
        ]
    );
}

#[test]
fn garbled_testbench_fails() {
    let text = std::fs::read_to_string(einvn_1_testbench()).unwrap();
    let broken = [
        text.replace("fall   rise", "fall   up"),
        text.replace("*@ bench a_rise_z_fall   A        Z       combinational", "*@ bench a_rise_z_fall   A        Z"),
        text.replace("*@ bench enable_z_fall", "*@ bench enable_z_rise"),
        text.replace("*@ bench a_fall_z_rise", "*@ bench A_Fall"),
        text.replace("cenable_z_rise enable_z_rise_out 0 1f", ""),
        text.replace("venable_z_fall ", "vother "),
        text.replace("*@ ports", "*@ pins"),
        format!("{text}*@ ports A Z\n"),
        format!("{text}.control\ntran 1p 1n\n.endc\n"),
        format!("{text}.end\n"),
        text.lines().filter(|line| !line.starts_with("*@ bench")).collect::<Vec<_>>().join("\n"),
    ];
    for text in &broken {
        assert!(read_testbench(text).is_err(), "accepted:\n{text}");
    }
}

// the whole check

#[test]
fn missing_lib_or_testbench_fails() {
    let lib = root("lib/scaledlib_hd__tt_025C_1v80.lib");
    let missing = root("tests/cases/threestate/nokit.lib");
    assert!(three_state_tables(&tt(), &missing, CELL, &einvn_1_testbench(), None, &run_dir("missing_lib")).is_err());
    let no_bench = root("tests/cases/threestate/nokit.sp");
    assert!(three_state_tables(&tt(), &lib, CELL, &no_bench, None, &run_dir("missing_testbench")).is_err());
}

#[test]
fn lib_of_another_corner_fails() {
    let lib = root("lib/scaledlib_hd__tt_025C_1v80.lib");
    assert!(three_state_tables(&ss(), &lib, CELL, &einvn_1_testbench(), None, &run_dir("other_corner")).is_err());
}

#[test]
fn cell_missing_from_the_lib_fails() {
    let lib = root("lib/scaledlib_hd__tt_025C_1v80.lib");
    let testbench = einvn_1_testbench();
    // the committed library holds ebufn_8, so this call fails in ngspice on the einvn_1 testbench
    assert!(three_state_tables(&tt(), &lib, "sky130_fd_sc_hd__ebufn_8", &testbench, None, &run_dir("missing_cell")).is_err());

    // a subset of the aged library at tt that holds einvn_1 and nor3_1 only
    let dir = run_dir("missing_cell_aged");
    let source = scaledlib::liberty::parse_file(&root("lib/scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib")).unwrap();
    let kept = ["sky130_fd_sc_hd__einvn_1".to_string(), "sky130_fd_sc_hd__nor3_1".to_string()];
    let subset = scaledlib::liberty::subset(&source, &kept).unwrap();
    let aged = run_dir("missing_cell_aged_lib").join("scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib");
    std::fs::create_dir_all(aged.parent().unwrap()).unwrap();
    std::fs::write(&aged, scaledlib::liberty::write_library(&subset)).unwrap();
    let message = error_of(three_state_tables(&tt(), &aged, "sky130_fd_sc_hd__ebufn_8", &testbench, None, &dir));
    assert!(message.contains("holds cell sky130_fd_sc_hd__ebufn_8 0 times"), "{message}");
    assert!(!dir.exists(), "ngspice ran for a cell the library lacks");
}

#[test]
fn testbench_written_for_other_ports_fails() {
    let dir = run_dir("other_ports");
    std::fs::create_dir_all(&dir).unwrap();
    let text = std::fs::read_to_string(einvn_1_testbench()).unwrap();
    let testbench = dir.join("swapped.sp");
    std::fs::write(&testbench, text.replace("*@ ports A TE_B", "*@ ports TE_B A")).unwrap();
    let lib = root("lib/scaledlib_hd__tt_025C_1v80.lib");
    assert!(three_state_tables(&tt(), &lib, CELL, &testbench, None, &dir.join("run")).is_err());
}

fn error_of<T>(outcome: anyhow::Result<T>) -> String {
    match outcome {
        Ok(_) => panic!("accepted"),
        Err(error) => format!("{error:#}"),
    }
}

#[test]
fn aged_corner_needs_a_netlist() {
    let lib = root("lib/scaledlib_hd__ss_100C_1v60.lib");
    let message = error_of(three_state_tables(&ss_aged(), &lib, CELL, &einvn_1_testbench(), None, &run_dir("aged_no_netlist")));
    assert!(message.contains("needs the aged netlist"), "{message}");
}

#[test]
fn fresh_corner_refuses_a_netlist() {
    let lib = root("lib/scaledlib_hd__ss_100C_1v60.lib");
    let netlist = root("tests/cases/aged/ss_100C_1v60_nbti10y_sp50/sky130_fd_sc_hd__einvn_1.sp");
    let message = error_of(three_state_tables(&ss(), &lib, CELL, &einvn_1_testbench(), Some(&netlist), &run_dir("fresh_netlist")));
    assert!(message.contains("is refused"), "{message}");
}

#[test]
fn aged_netlist_with_other_ports_fails() {
    // the fresh ss library has the aged corner's voltage and temperature, so it is read, and the ports decide
    let dir = run_dir("aged_other_ports");
    std::fs::create_dir_all(&dir).unwrap();
    let text = std::fs::read_to_string(root("tests/cases/aged/ss_100C_1v60_nbti10y_sp50/sky130_fd_sc_hd__einvn_1.sp")).unwrap();
    let swapped = text.replace(".subckt sky130_fd_sc_hd__einvn_1 A TE_B ", ".subckt sky130_fd_sc_hd__einvn_1 TE_B A ");
    assert_ne!(swapped, text);
    let netlist = dir.join("swapped.sp");
    std::fs::write(&netlist, swapped).unwrap();
    let lib = root("lib/scaledlib_hd__ss_100C_1v60.lib");
    let message = error_of(three_state_tables(&ss_aged(), &lib, CELL, &einvn_1_testbench(), Some(&netlist), &dir.join("run")));
    assert!(message.contains("is written for ports A TE_B"), "{message}");

    let missing = dir.join("missing.sp");
    let message = error_of(three_state_tables(&ss_aged(), &lib, CELL, &einvn_1_testbench(), Some(&missing), &dir.join("run")));
    assert!(message.contains("cannot read netlist"), "{message}");
}

/// Output of a full-swing ramp of `ramp` seconds through a resistor into a capacitor of time
/// constant `tau`, as a share of VDD, `t` seconds after the ramp starts.
fn rc_rising(t: f64, ramp: f64, tau: f64) -> f64 {
    if t <= ramp {
        (t - tau * (1.0 - (-t / tau).exp())) / ramp
    } else {
        1.0 - tau / ramp * ((ramp / tau).exp() - 1.0) * (-t / tau).exp()
    }
}

fn rc_crossing(share: f64, ramp: f64, tau: f64) -> f64 {
    let (mut low, mut high) = (0.0, ramp + 50.0 * tau);
    for _ in 0..200 {
        let middle = (low + high) / 2.0;
        if rc_rising(middle, ramp, tau) < share {
            low = middle;
        } else {
            high = middle;
        }
    }
    (low + high) / 2.0
}

#[test]
fn measurement_on_a_ramp_into_rc() {
    let testbench = read_testbench(&std::fs::read_to_string(root("tests/cases/threestate/rc_ramp.sp")).unwrap()).unwrap();
    let resistor = 10e3;
    // short and long ramps against 100 ps and 200 ps, on both edges
    let stimuli = [
        Stimulus::loaded(0, 0.024, 0.01),
        Stimulus::loaded(1, 0.6, 0.01),
        Stimulus::loaded(0, 0.6, 0.02),
        Stimulus::loaded(1, 0.024, 0.02),
    ];
    let measured = measure(&tt(), &standard_thresholds(), "", &testbench, &stimuli, &run_dir("rc_ramp"), "rc_ramp").unwrap();

    // a falling ramp mirrors the rising one, so both edges have the same delay and transition
    for (stimulus, measured) in stimuli.iter().zip(&measured) {
        let ramp = stimulus.slew_ns * 1e-9 / 0.6;
        let tau = resistor * stimulus.load_pf * 1e-12;
        let delay_ns = (rc_crossing(0.5, ramp, tau) - ramp / 2.0) * 1e9;
        let transition_ns = (rc_crossing(0.8, ramp, tau) - rc_crossing(0.2, ramp, tau)) * 1e9;
        println!("{stimulus:?}: delay {} ns against {delay_ns} ns, transition {} ns against {transition_ns} ns", measured.delay_ns, measured.transition_ns);
        assert!((measured.delay_ns - delay_ns).abs() <= 0.002 * delay_ns, "{measured:?}");
        assert!((measured.transition_ns - transition_ns).abs() <= 0.002 * transition_ns, "{measured:?}");
    }
}

#[test]
fn einvn_1_against_the_committed_library_at_tt() {
    let lib = root("lib/scaledlib_hd__tt_025C_1v80.lib");
    let report = three_state_tables(&tt(), &lib, CELL, &einvn_1_testbench(), None, &run_dir("einvn_1_tt")).unwrap();
    println!("{}", report.table());
    assert_eq!(report.rows.len(), 24);
    for row in &report.rows {
        assert!(row.spice_ns.is_finite() && row.point.external_pf > 0.0);
    }
    assert!(report.passed(), "{}", report.table());
}

#[test]
fn settle_window_follows_the_load_and_the_expected_edge() {
    // 5 ns plus 80 ns per pF: 0.85 pF gives 73 ns
    let loaded = Stimulus::loaded(0, 0.1, 0.85);
    assert!((loaded.window_ns - 73.0).abs() < 1e-9);
    // 3 times (2 + 4) ns expected cuts it to 23 ns, in either sign of the delay
    assert!((loaded.clone().expecting(2.0, 4.0).window_ns - 23.0).abs() < 1e-9);
    assert!((loaded.clone().expecting(-2.0, 4.0).window_ns - 23.0).abs() < 1e-9);
    // a longer or unknown expectation leaves the load rule
    assert_eq!(loaded.clone().expecting(30.0, 40.0), loaded);
    assert_eq!(loaded.clone().expecting(f64::NAN, 4.0), loaded);
}
