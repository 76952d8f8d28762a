use std::path::Path;

use scaledlib::characterise::CellResult;
use scaledlib::characterise::capacitance::PinCapacitance;
use scaledlib::characterise::grid;
use scaledlib::characterise::library::{cell_group, library_group, tables_of};
use scaledlib::characterise::sweep::{StateResult, SweepResult};
use scaledlib::liberty::{Group, Item, Table, Value, parse_file, write_library};

const KIT_1: [f64; 3] = [0.1, 0.4, 1.0];
const KIT_2: [f64; 3] = [0.01, 0.04, 0.1];

/// Planes in slew and load, so the written grid stays the kit's own.
fn on(axis_1: &[f64], axis_2: &[f64], plane: [f64; 3]) -> Vec<Vec<f64>> {
    axis_1.iter().map(|x| axis_2.iter().map(|y| plane[0] + plane[1] * x + plane[2] * y).collect()).collect()
}

fn sweep(output_rises: bool) -> SweepResult {
    let (delay, transition) = if output_rises {
        ([0.02, 0.1, 1.0], [0.03, 0.2, 1.5])
    } else {
        ([0.015, 0.08, 0.8], [0.025, 0.15, 1.2])
    };
    let lattice_1 = grid::lattice(&KIT_1);
    let lattice_2 = grid::lattice(&KIT_2);
    let fixed_1 = grid::fixed_points(&KIT_1).to_vec();
    let fixed_2 = grid::fixed_points(&KIT_2).to_vec();
    SweepResult {
        related_pin: "A".into(),
        output: "Y".into(),
        timing_type: "combinational".into(),
        timing_sense: "negative_unate".into(),
        output_rises,
        grid_1: KIT_1.to_vec(),
        grid_2: KIT_2.to_vec(),
        states: vec![StateResult {
            side: Vec::new(),
            delay: on(&lattice_1, &lattice_2, delay),
            transition: on(&lattice_1, &lattice_2, transition),
            fixed_delay: on(&fixed_1, &fixed_2, delay),
            fixed_transition: on(&fixed_1, &fixed_2, transition),
        }],
        lattice_1,
        lattice_2,
        fixed_1,
        fixed_2,
        load_offset_pf: 0.0,
        deck: "hand-made".into(),
        deck_hash: "hand-made".into(),
        transients: 0,
    }
}

fn names(sweep: &SweepResult) -> Vec<String> {
    tables_of(sweep).unwrap().into_iter().map(|table| table.name).collect()
}

#[test]
fn table_names_follow_the_output_edge() {
    assert_eq!(names(&sweep(true)), ["cell_rise", "rise_transition"]);
    assert_eq!(names(&sweep(false)), ["cell_fall", "fall_transition"]);
}

fn table(timing: &Group, name: &str) -> Table {
    let found: Vec<&Group> = timing.groups(name).collect();
    assert_eq!(found.len(), 1, "{name}");
    Table::from_group(found[0]).unwrap()
}

#[test]
fn written_cell_holds_each_edge_under_its_own_names() {
    let result = CellResult {
        cell: "hand_inv".into(),
        corner: "tt_025C_1v80".into(),
        generator: "hand-made".into(),
        ngspice: "hand-made".into(),
        run: "hand-made".into(),
        function: "!A".into(),
        three_state: None,
        inputs: vec!["A".into()],
        output: "Y".into(),
        sweeps: vec![sweep(true), sweep(false)],
        capacitance: vec![PinCapacitance {
            pin: "A".into(),
            rise_pf: 0.0021,
            fall_pf: 0.0020,
            rise_state: "none".into(),
            fall_state: "none".into(),
            deck_hash: "hand-made".into(),
        }],
        disable: Vec::new(),
        ageing: None,
    };
    let written = cell_group(&result, 1.25).unwrap();
    let output = written.group.group("pin", "Y").unwrap();
    let timings: Vec<&Group> = output.groups("timing").collect();
    assert_eq!(timings.len(), 1);
    let kinds: Vec<&str> = timings[0]
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Group(group) => Some(group.kind.as_str()),
            _ => None,
        })
        .collect();
    assert_eq!(kinds, ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]);

    // the kit's first corner of each plane, so a table under the other edge's name shows
    for (name, expected) in [
        ("cell_rise", 0.02 + 0.1 * 0.1 + 1.0 * 0.01),
        ("rise_transition", 0.03 + 0.2 * 0.1 + 1.5 * 0.01),
        ("cell_fall", 0.015 + 0.08 * 0.1 + 0.8 * 0.01),
        ("fall_transition", 0.025 + 0.15 * 0.1 + 1.2 * 0.01),
    ] {
        let found = table(timings[0], name);
        assert_eq!(found.index_1, KIT_1);
        assert_eq!(found.index_2, KIT_2);
        assert!((found.values[0][0] - expected).abs() < 1e-12, "{name}: {}", found.values[0][0]);
    }

    let text = write_library(&written.group);
    for name in ["cell_rise", "rise_transition", "cell_fall", "fall_transition"] {
        assert_eq!(text.matches(&format!("{name} (")).count(), 1, "{name}");
    }
}

#[test]
fn every_kit_header_attribute_once_with_the_kit_value() {
    // the case's thresholds differ between edges, so a rise written for a fall shows
    let mut kit = parse_file(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/header.lib")).unwrap();
    kit.set_attr("delay_model", Value::quoted("table_lookup"));
    let text = write_library(&library_group("scaledlib_hd__header", &kit, Vec::new(), &[]).unwrap());

    let expected = [
        ("delay_model", "table_lookup"),
        ("time_unit", "1ns"),
        ("voltage_unit", "1V"),
        ("leakage_power_unit", "1nW"),
        ("current_unit", "1mA"),
        ("pulling_resistance_unit", "1kohm"),
        ("default_operating_conditions", "typical"),
        ("input_threshold_pct_fall", "50.000000000"),
        ("input_threshold_pct_rise", "51.000000000"),
        ("nom_process", "1.0000000000"),
        ("nom_temperature", "25.000000000"),
        ("nom_voltage", "1.8000000000"),
        ("output_threshold_pct_fall", "49.000000000"),
        ("output_threshold_pct_rise", "50.000000000"),
        ("slew_derate_from_library", "1.0000000000"),
        ("slew_lower_threshold_pct_fall", "20.000000000"),
        ("slew_lower_threshold_pct_rise", "21.000000000"),
        ("slew_upper_threshold_pct_fall", "80.000000000"),
        ("slew_upper_threshold_pct_rise", "79.000000000"),
    ];
    let attributes: Vec<(&str, &str)> = text
        .lines()
        .filter_map(|line| line.split_once(':'))
        .map(|(name, value)| (name.trim(), value.trim().trim_end_matches(';').trim_matches('"')))
        .collect();
    for (name, value) in expected {
        let found: Vec<&str> = attributes.iter().filter(|(key, _)| *key == name).map(|(_, value)| *value).collect();
        assert_eq!(found, [value], "{name}");
    }
    assert_eq!(text.matches("capacitive_load_unit(1.0000000000, \"pf\");").count(), 1);
    assert_eq!(text.matches("capacitive_load_unit").count(), 1);
}
