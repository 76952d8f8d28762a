use std::path::Path;

use scaledlib::characterise::CellResult;
use scaledlib::characterise::capacitance::PinCapacitance;
use scaledlib::characterise::grid;
use scaledlib::characterise::disable::{Convention, DisableResult};
use scaledlib::characterise::library::{FixedPoint, cell_group, disable_table, library_group, tables_of};
use scaledlib::characterise::sweep::{StateResult, SweepResult, three_state_index};
use scaledlib::checks::fixed_points::judge_library;
use scaledlib::liberty::{Group, Item, Table, Value, parse_file, parse_str, write_library};

use crate::common;

use common::tt;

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

/// An inverter whose tables are planes, so that every fixed point meets its table exactly.
pub(crate) fn hand_inverter(cell: &str, corner: &str) -> CellResult {
    CellResult {
        cell: cell.into(),
        corner: corner.into(),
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
    }
}

#[test]
fn written_cell_holds_each_edge_under_its_own_names() {
    let result = hand_inverter("hand_inv", "tt_025C_1v80");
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

// three_state_disable

const DISABLE_GRID_1: [f64; 2] = [0.01, 0.05];
const DISABLE_GRID_2: [f64; 3] = [0.0025, 0.005, 0.01];
const OWN_RISE_PF: f64 = 0.0015;
const OWN_FALL_PF: f64 = 0.0016;

/// A disable run on the lattice of [0.01, 0.05]. Each edge bends at 0.03 ns, so the writer must
/// add that slew and no other: 0 to Z rises from 30 to 80 ps, 1 to Z falls from 25 to -11 ps.
fn disable_run(output_rises: bool) -> DisableResult {
    let (delays, fixed) = if output_rises {
        (vec![0.030, 0.035, 0.040, 0.060, 0.080], 0.0365)
    } else {
        (vec![0.025, 0.023, 0.021, 0.005, -0.011], 0.0221)
    };
    DisableResult {
        cell: "hand_einv".into(),
        related_pin: "TE_B".into(),
        output: "Z".into(),
        timing_sense: "positive_unate".into(),
        output_rises,
        input_rises: true,
        side: vec![("A".into(), output_rises)],
        grid_1: DISABLE_GRID_1.to_vec(),
        grid_2: DISABLE_GRID_2.to_vec(),
        slews: grid::lattice(&DISABLE_GRID_1),
        delays,
        fixed_slews: grid::fixed_points(&DISABLE_GRID_1).to_vec(),
        fixed_delays: vec![fixed; 2],
        convention: Convention::default(),
        on_resistance_ohm: 2800.0,
        resistor_ohm: 28000.0,
        settled_v: if output_rises { 0.17 } else { 1.63 },
        vdd: 1.8,
        deck: "hand-made".into(),
        deck_hash: "hand-made".into(),
        transients: 7,
    }
}

#[test]
fn disable_table_is_flat_on_the_three_state_index() {
    for (output_rises, name, column) in [(true, "cell_rise", [0.030, 0.040, 0.080]), (false, "cell_fall", [0.025, 0.021, -0.011])] {
        let written = disable_table(&disable_run(output_rises), OWN_RISE_PF).unwrap();
        assert_eq!(written.name, name);
        assert_eq!(written.timing_type, "three_state_disable");
        assert_eq!((written.related_pin.as_str(), written.timing_sense.as_str()), ("TE_B", "positive_unate"));

        // the bend's slew is added, and every load holds the slew's one delay
        assert_eq!(written.table.index_1, [0.01, 0.03, 0.05]);
        let index_2 = three_state_index(&DISABLE_GRID_2, OWN_RISE_PF);
        assert_eq!(written.table.index_2, index_2);
        let by_hand = [0.002, 0.0045, 0.0095];
        assert!(index_2.iter().zip(by_hand).all(|(got, want)| (got - want).abs() < 1e-15), "{index_2:?}");
        let flat: Vec<Vec<f64>> = column.iter().map(|value| vec![*value; 3]).collect();
        assert_eq!(written.table.values, flat);
        assert!(written.selection_ratio <= 1.0);
    }
}

#[test]
fn disable_fixed_point_against_a_hand_interpolation() {
    // two thirds into the written interval 0.01 to 0.03 ns: 30 + (2/3) 10 ps against 36.5 ps run
    let written = disable_table(&disable_run(true), OWN_RISE_PF).unwrap();
    let slew = 0.01 + 0.04 / 3.0;
    let loads: Vec<f64> = written.fixed.iter().map(|point| point.load_pf).collect();
    let (first, last) = (written.table.index_2[0], written.table.index_2[2]);
    assert_eq!(loads, [first, last, first, last]);
    let point = &written.fixed[1];
    assert!((point.slew_ns - slew).abs() < 1e-15);
    assert_eq!(point.simulated_ns, 0.0365);
    assert!((point.table_ns - (0.030 + 0.010 * 2.0 / 3.0)).abs() < 1e-12, "{point:?}");
    assert!((point.error_ns - (0.030 + 0.010 * 2.0 / 3.0 - 0.0365)).abs() < 1e-12, "{point:?}");
    assert_eq!(point.allowed_ns, 0.002);
    assert!(written.fixed.iter().all(FixedPoint::passed));

    // 1 to Z: 25 - (2/3) 4 ps against 22.1 ps
    let written = disable_table(&disable_run(false), OWN_FALL_PF).unwrap();
    assert!((written.fixed[0].table_ns - (0.025 - 0.004 * 2.0 / 3.0)).abs() < 1e-12, "{:?}", written.fixed[0]);
    assert!(written.fixed.iter().all(FixedPoint::passed));
}

#[test]
fn disable_table_refuses_garbled_runs() {
    let changes: [(&str, fn(&mut DisableResult)); 5] = [
        ("a NaN delay", |run| run.delays[2] = f64::NAN),
        ("one delay short", |run| {
            run.delays.pop();
        }),
        ("a missing fixed delay", |run| {
            run.fixed_delays.pop();
        }),
        ("a NaN fixed delay", |run| run.fixed_delays[1] = f64::NAN),
        ("one load", |run| run.grid_2.truncate(1)),
    ];
    for (what, change) in changes {
        let mut run = disable_run(true);
        change(&mut run);
        assert!(disable_table(&run, OWN_RISE_PF).is_err(), "{what}");
    }
    for own_pf in [0.0, -0.0015, f64::NAN] {
        assert!(disable_table(&disable_run(false), own_pf).is_err(), "{own_pf} pF");
    }

    // the kit's slews off the lattice: an error or a panic, never a table
    let mut run = disable_run(true);
    run.slews = vec![0.01, 0.02, 0.03, 0.04, 0.06];
    let outcome = std::panic::catch_unwind(|| disable_table(&run, OWN_RISE_PF).is_ok());
    assert!(!matches!(outcome, Ok(true)));
}

#[test]
fn disable_run_without_fixed_points_is_refused() {
    let mut run = disable_run(true);
    run.fixed_slews.clear();
    run.fixed_delays.clear();
    let outcome = disable_table(&run, OWN_RISE_PF);
    assert!(outcome.is_err(), "written with {} fixed points", outcome.map(|t| t.fixed.len()).unwrap_or(0));
}

fn capacitance(pin: &str, rise_pf: f64, fall_pf: f64) -> PinCapacitance {
    PinCapacitance {
        pin: pin.into(),
        rise_pf,
        fall_pf,
        rise_state: "none".into(),
        fall_state: "none".into(),
        deck_hash: "hand-made".into(),
    }
}

/// An einvn-like cell: one TE_B enable sweep, 0 to Z, and both disable runs.
fn three_state_cell() -> CellResult {
    let mut enable = sweep(true);
    enable.related_pin = "TE_B".into();
    enable.output = "Z".into();
    enable.timing_type = "three_state_enable".into();
    CellResult {
        cell: "hand_einv".into(),
        corner: "tt_025C_1v80".into(),
        generator: "hand-made".into(),
        ngspice: "hand-made".into(),
        run: "hand-made".into(),
        function: "!A".into(),
        three_state: Some("TE_B".into()),
        inputs: vec!["A".into(), "TE_B".into()],
        output: "Z".into(),
        sweeps: vec![enable],
        capacitance: vec![
            capacitance("A", 0.0021, 0.0020),
            capacitance("TE_B", 0.0030, 0.0029),
            capacitance("Z", OWN_RISE_PF, OWN_FALL_PF),
        ],
        disable: vec![disable_run(true), disable_run(false)],
        ageing: None,
    }
}

// ten significant digits in the text
fn near(got: &[f64], want: &[f64]) -> bool {
    got.len() == want.len() && got.iter().zip(want).all(|(a, b)| (a - b).abs() <= 1e-12)
}

fn kinds(group: &Group) -> Vec<&str> {
    group
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Group(group) => Some(group.kind.as_str()),
            _ => None,
        })
        .collect()
}

fn disable_group(pin: &Group) -> &Group {
    let found: Vec<&Group> =
        pin.groups("timing").filter(|timing| timing.attr("timing_type").is_some_and(|v| v.text == "three_state_disable")).collect();
    assert_eq!(found.len(), 1);
    found[0]
}

#[test]
fn three_state_cell_holds_a_disable_group_with_scalar_transitions() {
    let written = cell_group(&three_state_cell(), 2.5).unwrap();
    let output = written.group.group("pin", "Z").unwrap();
    assert_eq!(output.groups("timing").count(), 2);
    let timing = disable_group(output);
    assert_eq!(kinds(timing), ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]);
    assert_eq!(timing.attr("related_pin").unwrap().text, "TE_B");
    assert_eq!(timing.attr("timing_sense").unwrap().text, "positive_unate");

    // each edge at its own run and its own capacitance
    let rise = table(timing, "cell_rise");
    let fall = table(timing, "cell_fall");
    assert_eq!(rise.values[0][0], 0.030);
    assert_eq!(fall.values[0][0], 0.025);
    assert!(near(&rise.index_2, &three_state_index(&DISABLE_GRID_2, OWN_RISE_PF)), "{:?}", rise.index_2);
    assert!(near(&fall.index_2, &three_state_index(&DISABLE_GRID_2, OWN_FALL_PF)), "{:?}", fall.index_2);

    for name in ["fall_transition", "rise_transition"] {
        let scalar = timing.groups(name).next().unwrap();
        assert_eq!(scalar.args.iter().map(|arg| arg.text.as_str()).collect::<Vec<_>>(), ["scalar"]);
        assert_eq!(Table::from_group(scalar).unwrap().values, [[0.0]]);
    }
    assert_eq!(written.tables.iter().filter(|t| t.timing_type == "three_state_disable").count(), 2);

    // the output's own capacitance is what places the index, so a cell without it is refused
    let mut bare = three_state_cell();
    bare.capacitance.retain(|c| c.pin != "Z");
    assert!(cell_group(&bare, 2.5).is_err());
}

#[test]
fn written_three_state_library_parses_again_and_passes_its_fixed_points() {
    let result = three_state_cell();
    let written = cell_group(&result, 2.5).unwrap();
    let mut kit = parse_file(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/header.lib")).unwrap();
    kit.set_attr("delay_model", Value::quoted("table_lookup"));
    let library = library_group("scaledlib_hd__hand", &kit, vec![written.group.clone()], &written.tables).unwrap();
    let text = write_library(&library);

    let parsed = parse_str(&text, "written").unwrap();
    let output = parsed.group("cell", "hand_einv").unwrap().group("pin", "Z").unwrap();
    let timing = disable_group(output);
    assert_eq!(kinds(timing), ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]);
    let rise = table(timing, "cell_rise");
    let kept = &written.tables.iter().find(|t| t.timing_type == "three_state_disable" && t.name == "cell_rise").unwrap().table;
    assert_eq!((&rise.index_1, &rise.values), (&kept.index_1, &kept.values));
    assert!(near(&rise.index_2, &kept.index_2), "{:?}", rise.index_2);
    assert_eq!(table(timing, "rise_transition").values, [[0.0]]);

    let reports = judge_library(&text, &tt(), std::slice::from_ref(&result)).unwrap();
    assert!(reports[0].passed(), "{}", reports[0].line());
    assert_eq!(reports[0].rows.iter().filter(|row| row.timing_type == "three_state_disable").count(), 8);
}

// an arc of two side states whose delays cross

fn side(a1: bool) -> Vec<(String, bool)> {
    vec![("A1".into(), a1), ("S".into(), false)]
}

/// Delay planes of the two states, equal along slew = 0.2 + 4 load, so each is the slower on
/// one side of that line. The slower state has the smaller slew at the far corners.
const PLANES: [([f64; 3], [f64; 3]); 2] = [([0.02, 0.1, 1.0], [0.05, 0.1, 2.0]), ([0.03, 0.05, 1.2], [0.03, 0.2, 1.5])];

fn plane_at(plane: [f64; 3], slew: f64, load: f64) -> f64 {
    plane[0] + plane[1] * slew + plane[2] * load
}

fn crossing_sweep(output_rises: bool) -> SweepResult {
    let mut sweep = sweep(output_rises);
    sweep.related_pin = "A0".into();
    let state = sweep.states[0].clone();
    sweep.states = PLANES
        .iter()
        .zip([false, true])
        .map(|((delay, transition), a1)| StateResult {
            side: side(a1),
            delay: on(&sweep.lattice_1, &sweep.lattice_2, *delay),
            transition: on(&sweep.lattice_1, &sweep.lattice_2, *transition),
            fixed_delay: on(&sweep.fixed_1, &sweep.fixed_2, *delay),
            fixed_transition: on(&sweep.fixed_1, &sweep.fixed_2, *transition),
            ..state.clone()
        })
        .collect();
    sweep
}

fn crossing_cell() -> CellResult {
    CellResult {
        cell: "hand_mux".into(),
        corner: "tt_025C_1v80".into(),
        generator: "hand-made".into(),
        ngspice: "hand-made".into(),
        run: "hand-made".into(),
        function: "(!A0&!S) | (!A1&S)".into(),
        three_state: None,
        inputs: vec!["A0".into(), "A1".into(), "S".into()],
        output: "Y".into(),
        sweeps: vec![crossing_sweep(true), crossing_sweep(false)],
        capacitance: vec![capacitance("A0", 0.0021, 0.0020), capacitance("A1", 0.0022, 0.0021), capacitance("S", 0.0040, 0.0039)],
        disable: Vec::new(),
        ageing: None,
    }
}

#[test]
fn crossing_states_give_the_slowest_by_default_and_each_its_own() {
    let sweep = crossing_sweep(true);
    let tables = tables_of(&sweep).unwrap();
    let order: Vec<(&str, Option<Vec<(String, bool)>>)> = tables.iter().map(|t| (t.name.as_str(), t.side.clone())).collect();
    assert_eq!(
        order,
        [
            ("cell_rise", None),
            ("rise_transition", None),
            ("cell_rise", Some(side(false))),
            ("rise_transition", Some(side(false))),
            ("cell_rise", Some(side(true))),
            ("rise_transition", Some(side(true))),
        ]
    );

    // the group without when: at each written point the slower state's delay and that state's slew
    let mut winners = [0, 0];
    for (i, slew) in tables[0].table.index_1.iter().enumerate() {
        for (j, load) in tables[0].table.index_2.iter().enumerate() {
            let delays = PLANES.map(|(delay, _)| plane_at(delay, *slew, *load));
            let slowest = if delays[1] > delays[0] { 1 } else { 0 };
            winners[slowest] += 1;
            assert!((tables[0].table.values[i][j] - delays[slowest]).abs() < 1e-12, "{slew} ns, {load} pF");
        }
    }
    assert!(winners[0] > 0 && winners[1] > 0, "the states do not cross on the written grid: {winners:?}");
    for (i, slew) in tables[1].table.index_1.iter().enumerate() {
        for (j, load) in tables[1].table.index_2.iter().enumerate() {
            let delays = PLANES.map(|(delay, _)| plane_at(delay, *slew, *load));
            let slowest = if delays[1] > delays[0] { 1 } else { 0 };
            let expected = plane_at(PLANES[slowest].1, *slew, *load);
            assert!((tables[1].table.values[i][j] - expected).abs() < 1e-12, "{slew} ns, {load} pF");
        }
    }

    // by hand at 1.0 ns, 0.01 pF: the first state is slower (130 ps against 92 ps), with the
    // smaller slew (170 ps against 245 ps)
    for (table, expected) in [(&tables[0].table, 0.13), (&tables[1].table, 0.17)] {
        let last = table.index_1.len() - 1;
        assert_eq!((table.index_1[last], table.index_2[0]), (1.0, 0.01));
        assert!((table.values[last][0] - expected).abs() < 1e-12, "{}", table.values[last][0]);
    }

    // each state's tables are its own planes, on the kit's grid because planes need no more points
    for (k, (delay, transition)) in PLANES.iter().enumerate() {
        for (table, plane) in [(&tables[2 + 2 * k], delay), (&tables[3 + 2 * k], transition)] {
            assert_eq!((table.table.index_1.as_slice(), table.table.index_2.as_slice()), (KIT_1.as_slice(), KIT_2.as_slice()));
            assert_eq!(table.table.values, on(&KIT_1, &KIT_2, *plane));
            assert!(table.fixed.iter().all(|point| point.error_ns.abs() < 1e-12), "{:?}", table.fixed);
        }
    }
}

#[test]
fn slowest_state_in_either_order() {
    let forward = tables_of(&crossing_sweep(false)).unwrap();
    let mut reversed_sweep = crossing_sweep(false);
    reversed_sweep.states.reverse();
    let reversed = tables_of(&reversed_sweep).unwrap();
    for index in 0..2 {
        assert_eq!(forward[index].table, reversed[index].table);
        assert_eq!(forward[index].fixed, reversed[index].fixed);
    }
    for (k, j) in [(2, 4), (3, 5), (4, 2), (5, 3)] {
        assert_eq!(forward[k].side, reversed[j].side);
        assert_eq!(forward[k].table, reversed[j].table);
    }
}

#[test]
fn garbled_side_states_are_refused() {
    let changes: [(&str, fn(&mut SweepResult)); 5] = [
        ("a NaN slew of the faster state", |sweep| sweep.states[1].transition[0][0] = f64::NAN),
        ("a short fixed slew", |sweep| {
            sweep.states[0].fixed_transition[1].pop();
        }),
        ("a state twice", |sweep| sweep.states[1].side = sweep.states[0].side.clone()),
        ("states of different pins", |sweep| sweep.states[1].side[1].0 = "A0".into()),
        ("a side pin that is no name", |sweep| {
            for state in &mut sweep.states {
                state.side[0].0 = "A 1".into();
            }
        }),
    ];
    for (what, change) in changes {
        let mut sweep = crossing_sweep(true);
        change(&mut sweep);
        assert!(tables_of(&sweep).is_err(), "{what}");
    }
}

#[test]
fn one_group_per_side_state_with_when_and_sdf_cond() {
    let written = cell_group(&crossing_cell(), 3.75).unwrap();
    let output = written.group.group("pin", "Y").unwrap();
    let timings: Vec<&Group> = output.groups("timing").collect();
    assert_eq!(timings.len(), 3);
    let attribute = |timing: &Group, name: &str| timing.attr(name).map(|value| value.text.clone());
    let conditions: Vec<(Option<String>, Option<String>)> =
        timings.iter().map(|timing| (attribute(timing, "when"), attribute(timing, "sdf_cond"))).collect();
    assert_eq!(
        conditions,
        [
            (None, None),
            (Some("!A1&!S".into()), Some("A1 == 1'b0 && S == 1'b0".into())),
            (Some("A1&!S".into()), Some("A1 == 1'b1 && S == 1'b0".into())),
        ]
    );
    for timing in &timings {
        assert_eq!(kinds(timing), ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]);
        assert_eq!(attribute(timing, "related_pin").as_deref(), Some("A0"));
        assert_eq!(attribute(timing, "timing_sense").as_deref(), Some("negative_unate"));
    }

    // the second state's own cell_fall at the kit's first corner, 30 + 5 + 12 ps
    assert!((table(timings[2], "cell_fall").values[0][0] - (0.03 + 0.05 * 0.1 + 1.2 * 0.01)).abs() < 1e-12);
    assert_eq!(written.tables.iter().filter(|t| t.side.is_some()).count(), 8);
}

#[test]
fn written_conditional_library_parses_again_and_passes_its_fixed_points() {
    let result = crossing_cell();
    let written = cell_group(&result, 3.75).unwrap();
    let mut kit = parse_file(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/header.lib")).unwrap();
    kit.set_attr("delay_model", Value::quoted("table_lookup"));
    let library = library_group("scaledlib_hd__hand", &kit, vec![written.group.clone()], &written.tables).unwrap();
    let text = write_library(&library);
    assert_eq!(text.matches("when : \"A1&!S\";").count(), 1);
    assert_eq!(text.matches("sdf_cond : \"A1 == 1'b0 && S == 1'b0\";").count(), 1);

    let parsed = parse_str(&text, "written").unwrap();
    assert_eq!(parsed.group("cell", "hand_mux").unwrap().group("pin", "Y").unwrap().groups("timing").count(), 3);

    let reports = judge_library(&text, &tt(), std::slice::from_ref(&result)).unwrap();
    let report = &reports[0];
    assert!(report.passed(), "{}", report.line());
    assert_eq!(report.rows.len(), 48);
    for when in [None, Some("!A1&!S"), Some("A1&!S")] {
        assert_eq!(report.rows.iter().filter(|row| row.when.as_deref() == when).count(), 16, "{when:?}");
    }
}
