use std::path::{Path, PathBuf};

use rayon::prelude::*;
use scaledlib::liberty::{
    Group, Item, ParseError, Table, Value, cell_area, conventions, parse_file, parse_str,
    table_grid, units, write_library,
};

const TT: &str = "sky130_fd_sc_hd__tt_025C_1v80.lib";
const SS: &str = "sky130_fd_sc_hd__ss_100C_1v60.lib";
const EINVN_1: &str = "sky130_fd_sc_hd__einvn_1";
const NOR3_1: &str = "sky130_fd_sc_hd__nor3_1";

fn kit_lib_dir() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the PDK install");
    Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib")
}

fn kit(name: &str) -> Group {
    parse_file(&kit_lib_dir().join(name)).unwrap_or_else(|e| panic!("{e:#}"))
}

fn case_path(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/liberty")
        .join(name)
}

fn case_text(name: &str) -> String {
    std::fs::read_to_string(case_path(name)).unwrap()
}

fn case(name: &str) -> Group {
    parse_file(&case_path(name)).unwrap_or_else(|e| panic!("{e:#}"))
}

fn case_error(name: &str) -> ParseError {
    let error = parse_str(&case_text(name), name).expect_err("garbled input must fail");
    assert_eq!(error.file, name);
    error
}

// kit files

#[test]
fn kit_typical_and_slow_corners_parse() {
    for name in [TT, SS] {
        let lib = kit(name);
        assert_eq!(lib.kind, "library");
        assert_eq!(lib.name(), Some(name.trim_end_matches(".lib")));
        assert!(lib.groups("cell").count() > 400, "{name}");
        assert!(lib.group("cell", EINVN_1).is_some(), "{name}");
    }
}

#[test]
fn every_kit_liberty_file_parses() {
    let mut names: Vec<PathBuf> = std::fs::read_dir(kit_lib_dir())
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|e| e == "lib"))
        .collect();
    names.sort();
    assert!(
        names
            .iter()
            .any(|p| p.to_string_lossy().contains("ccsnoise"))
    );
    let failures: Vec<String> = names
        .par_iter()
        .filter_map(|path| parse_file(path).err().map(|e| format!("{e:#}")))
        .collect();
    assert!(
        failures.is_empty(),
        "{} of {} files failed:\n{}",
        failures.len(),
        names.len(),
        failures.join("\n")
    );
}

fn subset(lib: &Group, cells: &[&str]) -> Group {
    let mut out = Group::new(&lib.kind, lib.args.clone());
    for item in &lib.items {
        match item {
            Item::Group(g) if g.kind == "cell" && !cells.contains(&g.name().unwrap()) => {}
            _ => out.items.push(item.clone()),
        }
    }
    out
}

#[test]
fn kit_subset_round_trip_is_identical() {
    let lib = kit(TT);
    let small = subset(&lib, &[EINVN_1, NOR3_1]);
    assert_eq!(small.groups("cell").count(), 2);
    assert_eq!(
        small.items.len(),
        lib.items.len() - lib.groups("cell").count() + 2
    );

    let text = write_library(&small);
    assert!(text.starts_with(
        "library (\"sky130_fd_sc_hd__tt_025C_1v80\") {\n    define(def_sim_opt,library,string);\n"
    ));
    assert!(
        text.contains("\n    cell (\"sky130_fd_sc_hd__einvn_1\") {\n        leakage_power () {\n")
    );
    assert!(text.contains("\n            three_state : \"(TE_B)\";\n"));
    assert!(text.contains("\n    default_wire_load_mode : top;\n"));
    assert!(text.contains("\n    capacitive_load_unit(1.0000000000, \"pf\");\n"));
    assert!(text.contains(
        "values(\"0.0473367000, 0.0578424000, 0.0806448000, 0.1304658000, 0.2413876000, 0.4950347000, 1.0793877000\", \\\n                        \"0.0499577000,"
    ));

    let again = parse_str(&text, "written").unwrap_or_else(|e| panic!("{e}"));
    assert!(again == small, "the written subset reads back differently");
    assert_eq!(write_library(&again), text);
}

#[test]
fn kit_whole_file_round_trip_is_identical() {
    let lib = kit(SS);
    let again = parse_str(&write_library(&lib), "written").unwrap_or_else(|e| panic!("{e}"));
    assert!(again == lib, "the written library reads back differently");
}

#[test]
fn kit_conventions_and_units() {
    let lib = kit(TT);
    let c = conventions(&lib).unwrap();
    assert_eq!(
        (c.input_threshold_pct_rise, c.input_threshold_pct_fall),
        (50.0, 50.0)
    );
    assert_eq!(
        (c.output_threshold_pct_rise, c.output_threshold_pct_fall),
        (50.0, 50.0)
    );
    assert_eq!(
        (
            c.slew_lower_threshold_pct_rise,
            c.slew_lower_threshold_pct_fall
        ),
        (20.0, 20.0)
    );
    assert_eq!(
        (
            c.slew_upper_threshold_pct_rise,
            c.slew_upper_threshold_pct_fall
        ),
        (80.0, 80.0)
    );
    assert_eq!(c.slew_derate_from_library, 1.0);
    assert_eq!(
        (c.nom_voltage, c.nom_temperature, c.nom_process),
        (1.8, 25.0, 1.0)
    );
    assert_eq!(c.operating_conditions, "tt_025C_1v80");

    let u = units(&lib).unwrap();
    assert_eq!(u.time_s, 1e-9);
    assert_eq!(u.voltage_v, 1.0);
    assert_eq!(u.current_a, 1e-3);
    assert_eq!(u.resistance_ohm, 1e3);
    assert_eq!(u.leakage_power_w, 1e-9);
    assert_eq!(u.capacitance_f, 1e-12);

    let slow = conventions(&kit(SS)).unwrap();
    assert_eq!((slow.nom_voltage, slow.nom_temperature), (1.6, 100.0));
    assert_eq!(slow.operating_conditions, "ss_100C_1v60");
}

#[test]
fn kit_grid_of_einvn_1() {
    let lib = kit(TT);
    let (slew, load) = table_grid(&lib, EINVN_1, "Z", "A", "combinational", "cell_rise").unwrap();
    assert_eq!(slew.len(), 7);
    assert_eq!(load.len(), 7);
    assert_eq!((slew[0], slew[6]), (0.01, 1.5));
    assert_eq!((load[0], load[6]), (0.0024934, 0.0761611));

    let (enable_slew, enable_load) = table_grid(
        &lib,
        EINVN_1,
        "Z",
        "TE_B",
        "three_state_enable",
        "fall_transition",
    )
    .unwrap();
    assert_eq!((enable_slew, enable_load), (slew, load));

    // disable transitions are scalar in the kit, so they have no grid
    let e = table_grid(
        &lib,
        EINVN_1,
        "Z",
        "TE_B",
        "three_state_disable",
        "rise_transition",
    )
    .unwrap_err();
    assert!(e.to_string().contains("no index_1"), "{e:#}");
}

#[test]
fn kit_grid_of_mux2i_1_select_is_shared() {
    // S of mux2i_1 has two combinational timing groups, one per sense
    let lib = kit(TT);
    let (slew, load) = table_grid(
        &lib,
        "sky130_fd_sc_hd__mux2i_1",
        "Y",
        "S",
        "combinational",
        "cell_fall",
    )
    .unwrap();
    assert_eq!((slew.len(), load.len()), (7, 7));
}

#[test]
fn kit_cell_area() {
    let lib = kit(TT);
    assert_eq!(cell_area(&lib, EINVN_1).unwrap(), 6.256);
    assert!(cell_area(&lib, "sky130_fd_sc_hd__nokit").is_err());
}

// syntax

#[test]
fn syntax_sampler() {
    let lib = case("syntax.lib");
    assert_eq!(lib.args, vec![Value::bare("syntax")]);
    assert_eq!(
        lib.items[1],
        Item::Define(vec![
            Value::bare("sim_opt"),
            Value::bare("timing"),
            Value::bare("string")
        ])
    );
    assert_eq!(lib.complex("technology").unwrap(), &[Value::quoted("cmos")]);
    assert_eq!(lib.attr("time_unit"), Some(&Value::bare("1ns")));
    assert_eq!(lib.attr("revision").unwrap().number(), Some(1.0));
    assert_eq!(lib.attr("nom_voltage").unwrap().number(), Some(-1e-3));
    assert_eq!(
        lib.attr("default_wire_load_mode"),
        Some(&Value::bare("top"))
    );
    assert_eq!(
        lib.complex("capacitive_load_unit").unwrap(),
        &[Value::bare("1.0000000000"), Value::quoted("pf")]
    );
    assert_eq!(
        lib.complex("fanout_length").unwrap(),
        &[Value::bare("1"), Value::bare("23.2746")]
    );
    assert_eq!(lib.items.len(), 12);

    let cell = lib.group("cell", "x").unwrap();
    assert_eq!(
        cell.group("pin", "A").unwrap().attr("direction"),
        Some(&Value::bare("input"))
    );
    assert_eq!(
        cell.group("pin", "B").unwrap().attr("direction"),
        Some(&Value::quoted("input"))
    );
    let z = cell.group("pin", "Z").unwrap();
    assert_eq!(z.attr("function"), Some(&Value::bare("(!A&B)")));
    let timing = z.groups("timing").next().unwrap();
    assert!(timing.args.is_empty());
    let table = Table::from_group(timing.group("cell_rise", "del_1_3_2").unwrap()).unwrap();
    assert_eq!(table.index_1, vec![0.01, 0.02, 0.04]);
    assert_eq!(table.index_2, vec![0.001, 0.002]);
    assert_eq!(
        table.values,
        vec![vec![0.1, 0.2], vec![0.3, 0.4], vec![0.5, 0.6]]
    );
    assert_eq!(
        cell.groups("ff").next().unwrap().args,
        vec![Value::bare("IQ"), Value::bare("IQ_N")]
    );
    let statetable = cell.groups("statetable").next().unwrap();
    assert_eq!(
        statetable.args,
        vec![Value::quoted("A B"), Value::quoted("Q")]
    );
    assert_eq!(
        statetable.attr("table").unwrap().text,
        "L L : - : L, \\\nH - : - : H"
    );

    let again = parse_str(&write_library(&lib), "written").unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(again, lib);
}

#[test]
fn group_without_closing_brace() {
    let e = case_error("unclosed_group.lib");
    assert_eq!((e.line, e.column), (6, 21));
    assert!(
        e.expected.contains("'}'") && e.expected.contains("second"),
        "{e}"
    );
    assert_eq!(e.line_text, "    cell (\"second\") {");
}

#[test]
fn attribute_without_value() {
    let e = case_error("no_value.lib");
    assert_eq!((e.line, e.column), (4, 25));
    assert!(e.expected.contains("value"), "{e}");
    assert_eq!(e.line_text, "            direction : ;");

    let at_line_end = parse_str(
        "library (x) {\n    direction :\n    area : 1;\n}\n",
        "inline",
    )
    .unwrap_err();
    assert_eq!(at_line_end.line, 2);
}

#[test]
fn unterminated_string() {
    let e = case_error("unterminated_string.lib");
    assert_eq!((e.line, e.column), (5, 24));
    assert!(e.expected.contains('"'), "{e}");
    assert_eq!(e.line_text, "            function : \"(!A);");
}

#[test]
fn stray_character_between_groups() {
    let e = case_error("stray_character.lib");
    assert_eq!((e.line, e.column), (5, 5));
    assert!(e.expected.contains("attribute"), "{e}");
    assert_eq!(e.line_text, "    $");
}

#[test]
fn empty_file() {
    let e = case_error("empty.lib");
    assert_eq!((e.line, e.column), (1, 1));
    assert!(e.expected.contains("library"), "{e}");
    let comment_only = parse_str("/* nothing */\n\n", "comment_only").unwrap_err();
    assert_eq!(comment_only.line, 3);
}

#[test]
fn missing_file_fails() {
    let e = parse_file(&case_path("nokit.lib")).unwrap_err();
    assert!(format!("{e:#}").contains("nokit.lib"), "{e:#}");
}

// header conventions and units

fn header_with(from: &str, to: &str) -> Group {
    let text = case_text("header.lib");
    assert!(text.contains(from), "header.lib has no {from:?}");
    parse_str(&text.replacen(from, to, 1), "header.lib").unwrap()
}

#[test]
fn header_case_reads() {
    let lib = case("header.lib");
    let c = conventions(&lib).unwrap();
    assert_eq!(
        (c.input_threshold_pct_rise, c.input_threshold_pct_fall),
        (51.0, 50.0)
    );
    assert_eq!(
        (c.output_threshold_pct_rise, c.output_threshold_pct_fall),
        (50.0, 49.0)
    );
    assert_eq!(
        (
            c.slew_lower_threshold_pct_rise,
            c.slew_lower_threshold_pct_fall
        ),
        (21.0, 20.0)
    );
    assert_eq!(
        (
            c.slew_upper_threshold_pct_rise,
            c.slew_upper_threshold_pct_fall
        ),
        (79.0, 80.0)
    );
    assert_eq!(c.operating_conditions, "typical");
    assert_eq!(units(&lib).unwrap().capacitance_f, 1e-12);
}

#[test]
fn derate_other_than_one_is_refused() {
    for derate in ["0.5", "1.0001", "0.9999"] {
        let lib = header_with(
            "slew_derate_from_library : 1.0000000000",
            &format!("slew_derate_from_library : {derate}"),
        );
        let e = conventions(&lib).unwrap_err().to_string();
        assert!(
            e.contains("slew_derate_from_library") && e.contains(derate),
            "{e}"
        );
    }
}

#[test]
fn missing_convention_is_refused_by_name() {
    for name in [
        "input_threshold_pct_fall",
        "input_threshold_pct_rise",
        "output_threshold_pct_fall",
        "output_threshold_pct_rise",
        "slew_lower_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
        "slew_upper_threshold_pct_rise",
        "slew_derate_from_library",
        "nom_process",
        "nom_temperature",
        "nom_voltage",
        "default_operating_conditions",
    ] {
        let lib = header_with(&format!("    {name} :"), &format!("    renamed_{name} :"));
        let e = conventions(&lib).unwrap_err().to_string();
        assert!(e.contains(name), "{name}: {e}");
    }
}

#[test]
fn garbled_convention_is_refused() {
    let lib = header_with("nom_voltage : 1.8000000000", "nom_voltage : 1.8V");
    let e = conventions(&lib).unwrap_err().to_string();
    assert!(e.contains("nom_voltage") && e.contains("1.8V"), "{e}");
    let lib = header_with(
        "operating_conditions (\"typical\")",
        "operating_conditions (\"other\")",
    );
    assert!(
        conventions(&lib)
            .unwrap_err()
            .to_string()
            .contains("typical")
    );
}

#[test]
fn missing_unit_is_refused_by_name() {
    for name in [
        "time_unit",
        "voltage_unit",
        "current_unit",
        "pulling_resistance_unit",
        "leakage_power_unit",
        "capacitive_load_unit",
    ] {
        let lib = header_with(&format!("    {name}"), &format!("    renamed_{name}"));
        let e = units(&lib).unwrap_err().to_string();
        assert!(e.contains(name), "{name}: {e}");
    }
}

#[test]
fn garbled_unit_is_refused() {
    for (from, to) in [
        ("time_unit : \"1ns\"", "time_unit : \"1nV\""),
        ("voltage_unit : \"1V\"", "voltage_unit : \"V\""),
        (
            "capacitive_load_unit(1.0000000000, \"pf\")",
            "capacitive_load_unit(1.0000000000, \"px\")",
        ),
        (
            "capacitive_load_unit(1.0000000000, \"pf\")",
            "capacitive_load_unit(one, \"pf\")",
        ),
        (
            "capacitive_load_unit(1.0000000000, \"pf\")",
            "capacitive_load_unit(\"pf\")",
        ),
    ] {
        let lib = header_with(from, to);
        let e = units(&lib).unwrap_err().to_string();
        let name = from.split([' ', '(']).next().unwrap();
        assert!(e.contains(name), "{to}: {e}");
    }
}

#[test]
fn capacitive_load_unit_multiplier() {
    let lib = header_with(
        "capacitive_load_unit(1.0000000000, \"pf\")",
        "capacitive_load_unit(10, \"ff\")",
    );
    assert_eq!(units(&lib).unwrap().capacitance_f, 10.0 * 1e-15);
}

// grids and areas

#[test]
fn grid_shared_by_groups_of_one_arc() {
    let lib = case("grids.lib");
    let (slew, load) = table_grid(&lib, "shared", "Z", "S", "combinational", "cell_rise").unwrap();
    assert_eq!((slew, load), (vec![0.01, 0.1, 1.0], vec![0.001, 0.01]));
    let (slew, load) =
        table_grid(&lib, "shared", "Z", "TE", "three_state_enable", "cell_rise").unwrap();
    assert_eq!((slew, load), (vec![0.02, 0.2], vec![0.002, 0.02]));
}

#[test]
fn grids_that_differ_are_refused_in_either_order() {
    let lib = case("grids.lib");
    for cell in [
        "load_axis_differs",
        "load_axis_differs_swapped",
        "slew_axis_differs",
    ] {
        let e = table_grid(&lib, cell, "Z", "S", "combinational", "cell_rise")
            .unwrap_err()
            .to_string();
        assert!(e.contains("different cell_rise grids"), "{cell}: {e}");
    }
}

#[test]
fn grid_lookups_that_fail() {
    let mut lib = case("grids.lib");

    // the parser refuses a garbled index, so this cell is built in the tree
    let mut table = Group::new("cell_rise", vec![Value::quoted("t")]);
    table.push_complex("index_1", vec![Value::quoted("0.01, 0.1x, 1.0")]);
    table.push_complex("index_2", vec![Value::quoted("0.001, 0.01")]);
    let mut timing = Group::new("timing", Vec::new());
    timing.set_attr("related_pin", Value::quoted("S"));
    timing.push_group(table);
    let mut pin = Group::new("pin", vec![Value::quoted("Z")]);
    pin.push_group(timing);
    let mut cell = Group::new("cell", vec![Value::quoted("garbled_index")]);
    cell.push_group(pin);
    lib.push_group(cell);
    let cases = [
        (
            "nokit",
            "Z",
            "S",
            "combinational",
            "cell_rise",
            "no cell nokit",
        ),
        ("shared", "Y", "S", "combinational", "cell_rise", "no pin Y"),
        (
            "shared",
            "Z",
            "B",
            "combinational",
            "cell_rise",
            "no timing group",
        ),
        (
            "shared",
            "Z",
            "S",
            "three_state_disable",
            "cell_rise",
            "no timing group",
        ),
        (
            "shared",
            "Z",
            "S",
            "combinational",
            "cell_fall",
            "no cell_fall table",
        ),
        (
            "shared",
            "Z",
            "A",
            "three_state_enable",
            "rise_transition",
            "no index_1",
        ),
        (
            "garbled_index",
            "Z",
            "S",
            "combinational",
            "cell_rise",
            "0.1x",
        ),
    ];
    for (cell, pin, related, kind, table, message) in cases {
        let e = table_grid(&lib, cell, pin, related, kind, table).unwrap_err();
        assert!(
            format!("{e:#}").contains(message),
            "{cell} {pin} {related} {kind} {table}: {e:#}"
        );
    }
}

#[test]
fn areas() {
    let lib = case("grids.lib");
    assert_eq!(cell_area(&lib, "shared").unwrap(), 3.5);
    assert!(
        cell_area(&lib, "no_area")
            .unwrap_err()
            .to_string()
            .contains("area")
    );
    assert!(
        cell_area(&lib, "garbled_area")
            .unwrap_err()
            .to_string()
            .contains("1.2.3")
    );
    assert!(
        cell_area(&lib, "nokit")
            .unwrap_err()
            .to_string()
            .contains("nokit")
    );
}

// interpolation

fn corner_table() -> Table {
    Table {
        index_1: vec![1.0, 2.0, 4.0],
        index_2: vec![10.0, 20.0, 40.0],
        values: vec![
            vec![1.0, 2.0, 5.0],
            vec![3.0, 7.0, 11.0],
            vec![6.0, 13.0, 30.0],
        ],
    }
}

fn assert_close(actual: f64, expected: f64) {
    assert!((actual - expected).abs() < 1e-12, "{actual} != {expected}");
}

#[test]
fn interpolation_on_grid_points_is_exact() {
    let table = corner_table();
    for (i, &x1) in table.index_1.iter().enumerate() {
        for (j, &x2) in table.index_2.iter().enumerate() {
            assert_eq!(
                table.interpolate(x1, x2),
                table.values[i][j],
                "({x1}, {x2})"
            );
        }
    }
}

#[test]
fn interpolation_inside_the_grid() {
    let table = corner_table();
    // first interval of both axes, halfway: (1 + 3 + 2 + 7) / 4
    assert_close(table.interpolate(1.5, 15.0), 3.25);
    // last interval of both axes, t1 = 0.25 and t2 = 0.75:
    // 0.75*0.25*7 + 0.25*0.25*13 + 0.75*0.75*11 + 0.25*0.75*30
    assert_close(table.interpolate(2.5, 35.0), 13.9375);
    // last interval of the first axis only, t1 = 0.5 and t2 = 0.5: (3 + 6 + 7 + 13) / 4
    assert_close(table.interpolate(3.0, 15.0), 7.25);
}

#[test]
fn interpolation_outside_the_grid_extends_the_edge_interval() {
    let table = corner_table();
    // t1 = -0.5, t2 = -1 on the first cell: 1 - 0.5*2 - 1*1 + 0.5*3
    assert_close(table.interpolate(0.5, 0.0), 0.5);
    // t1 = 1.5, t2 = 1.5 on the last cell: 7 + 1.5*6 + 1.5*4 + 2.25*13
    assert_close(table.interpolate(5.0, 50.0), 51.25);
    // t1 = 1.5 on the last interval, t2 = -1 on the first: 3 + 1.5*3 - 1*4 - 1.5*3
    assert_close(table.interpolate(5.0, 0.0), -1.0);
}
