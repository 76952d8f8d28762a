use scaledlib::ageing::{AgeingRecord, DeviceShift};
use scaledlib::characterise::CellResult;
use scaledlib::characterise::disable::{Convention, DisableResult};
use scaledlib::characterise::sweep::{StateResult, SweepResult};
use scaledlib::report::ageing_report;

use crate::common::split_sweep;

const FRESH: &str = "ss_100C_1v60";
const AGED: &str = "ss_100C_1v60_nbti10y_sp50";
const SLEWS: [f64; 2] = [0.01, 0.5];
const LOADS: [f64; 2] = [0.001, 0.01];
const DISABLE_SLEWS: [f64; 4] = [0.01, 0.1, 0.5, 1.5];

type Plane = [[f64; 2]; 2];

fn rows(plane: Plane) -> Vec<Vec<f64>> {
    plane.iter().map(|row| row.to_vec()).collect()
}

fn state(side: bool, delay: Plane, transition: Plane) -> StateResult {
    StateResult {
        side: vec![("S".into(), side)],
        delay: rows(delay),
        transition: rows(transition),
        fixed_delay: Vec::new(),
        fixed_transition: Vec::new(),
    }
}

fn sweep(pin: &str, output: &str, timing_type: &str, output_rises: bool, states: Vec<StateResult>) -> SweepResult {
    SweepResult {
        related_pin: pin.into(),
        output: output.into(),
        timing_type: timing_type.into(),
        timing_sense: "negative_unate".into(),
        output_rises,
        grid_1: SLEWS.to_vec(),
        grid_2: LOADS.to_vec(),
        lattice_1: SLEWS.to_vec(),
        lattice_2: LOADS.to_vec(),
        fixed_1: Vec::new(),
        fixed_2: Vec::new(),
        load_offset_pf: 0.0,
        states,
        deck: "hand-made".into(),
        deck_hash: "hand-made".into(),
        transients: 0,
    }
}

fn comb(pin: &str, output_rises: bool, delay: Plane, transition: Plane) -> SweepResult {
    sweep(pin, "Y", "combinational", output_rises, vec![state(false, delay, transition)])
}

fn disable(output_rises: bool, slews: &[f64], delays: &[f64]) -> DisableResult {
    DisableResult {
        cell: "hand_einv".into(),
        related_pin: "TE_B".into(),
        output: "Z".into(),
        timing_sense: "positive_unate".into(),
        output_rises,
        input_rises: true,
        side: vec![("A".into(), output_rises)],
        grid_1: DISABLE_SLEWS.to_vec(),
        grid_2: LOADS.to_vec(),
        slews: slews.to_vec(),
        delays: delays.to_vec(),
        fixed_slews: Vec::new(),
        fixed_delays: Vec::new(),
        convention: Convention::default(),
        on_resistance_ohm: 2800.0,
        resistor_ohm: 56000.0,
        settled_v: if output_rises { 0.17 } else { 1.43 },
        vdd: 1.6,
        deck: "hand-made".into(),
        deck_hash: "hand-made".into(),
        transients: 4,
    }
}

fn result(cell: &str, aged: bool, sweeps: Vec<SweepResult>, disable: Vec<DisableResult>) -> CellResult {
    let ageing = AgeingRecord {
        devices: vec![DeviceShift { device: "X0".into(), gate: "A".into(), alpha: 0.5, shift_mv: 44.54 }],
        ..crate::ageing_attributes::sp50_record()
    };
    CellResult {
        cell: cell.into(),
        corner: if aged { AGED } else { FRESH }.into(),
        generator: "hand-made".into(),
        ngspice: "hand-made".into(),
        run: "hand-made".into(),
        function: "hand-made".into(),
        three_state: (cell == "hand_einv").then(|| "TE_B".to_string()),
        inputs: vec!["A".into(), "B".into()],
        output: if cell == "hand_einv" { "Z" } else { "Y" }.into(),
        sweeps,
        capacitance: Vec::new(),
        disable,
        ageing: aged.then_some(ageing),
    }
}

const FALL_TRANSITION: Plane = [[0.1, 0.1], [0.1, 0.1]];

/// Two pins of one combinational cell, rise and fall. Every change is chosen so that the pooled
/// medians differ from each sweep's own, and the rise and fall figures differ.
fn nor(aged: bool) -> CellResult {
    let sweeps = if aged {
        vec![
            comb("A", true, [[0.110, 0.212], [0.412, 1.030]], [[0.22, 0.41], [0.5, 1.05]]),
            comb("A", false, [[0.079, 0.158], [0.294, 0.650]], FALL_TRANSITION),
            comb("B", true, [[0.060, 0.153], [0.290, 0.840]], [[0.1, 0.19], [0.32, 0.6]]),
            comb("B", false, [[0.040, 0.101], [0.245, 0.620]], [[0.1, 0.1], [0.1, 0.097]]),
        ]
    } else {
        vec![
            comb("A", true, [[0.100, 0.200], [0.400, 1.000]], [[0.2, 0.4], [0.5, 1.0]]),
            comb("A", false, [[0.080, 0.160], [0.300, 0.700]], FALL_TRANSITION),
            comb("B", true, [[0.050, 0.150], [0.300, 0.800]], [[0.1, 0.2], [0.3, 0.6]]),
            comb("B", false, [[0.040, 0.100], [0.250, 0.600]], FALL_TRANSITION),
        ]
    };
    result("hand_nor", aged, sweeps, Vec::new())
}

/// A three-state cell with an enable sweep and both disable runs, the aged fall run listed from
/// the largest slew down, so that only a pairing by slew gives the hand figures.
fn einv(aged: bool) -> CellResult {
    let enable = if aged { [[0.11, 0.22], [0.33, 0.44]] } else { [[0.1, 0.2], [0.3, 0.4]] };
    let sweeps = vec![sweep("TE_B", "Z", "three_state_enable", true, vec![state(false, enable, FALL_TRANSITION)])];
    let disable = if aged {
        vec![disable(true, &DISABLE_SLEWS, &[0.033, 0.046, 0.063, 0.078]), disable(false, &[1.5, 0.5, 0.1, 0.01], &[-0.0125, 0.007, 0.016, 0.026])]
    } else {
        vec![disable(true, &DISABLE_SLEWS, &[0.030, 0.040, 0.060, 0.080]), disable(false, &DISABLE_SLEWS, &[0.025, 0.021, 0.005, -0.011])]
    };
    result("hand_einv", aged, sweeps, disable)
}

fn report(pairs: Vec<(CellResult, CellResult)>) -> String {
    let text = ageing_report(AGED, &pairs).unwrap();
    println!("{text}");
    text
}

/// Points, median (%), median (ps), largest (ps), its % and the largest % elsewhere, of the row
/// of a cell, class and edge in the delay or transition table.
fn row(report: &str, section: &str, cell: &str, class: &str, edge: &str) -> (usize, [f64; 4], String) {
    let start = report.find(&format!("### {section}\n")).unwrap_or_else(|| panic!("no {section} table"));
    let table = report[start..].split("\n\n").nth(1).unwrap();
    let found: Vec<Vec<&str>> = table
        .lines()
        .map(|line| line.trim_matches('|').split('|').map(str::trim).collect::<Vec<_>>())
        .filter(|columns| columns[..3] == [cell, class, edge])
        .collect();
    assert_eq!(found.len(), 1, "{cell} {class} {edge} in {section}");
    let number = |k: usize| -> f64 { found[0][k].parse().unwrap_or_else(|_| panic!("{}", found[0][k])) };
    (found[0][3].parse().unwrap(), [number(4), number(5), number(6), number(7)], found[0][8].to_string())
}

fn assert_row(report: &str, section: &str, [cell, class, edge]: [&str; 3], points: usize, hand: [f64; 4], elsewhere: &str) {
    let (found_points, figures, found_elsewhere) = row(report, section, cell, class, edge);
    assert_eq!(found_points, points, "{cell} {class} {edge} {section}");
    for (name, (found, expected)) in ["median (%)", "median (ps)", "largest (ps)", "at largest (%)"].iter().zip(figures.iter().zip(hand)) {
        assert!((found - expected).abs() < 0.006, "{cell} {class} {edge} {section} {name}: {found}, by hand {expected}");
    }
    assert_eq!(found_elsewhere, elsewhere, "{cell} {class} {edge} {section}");
}

fn error(pairs: Vec<(CellResult, CellResult)>) -> String {
    format!("{:#}", ageing_report(AGED, &pairs).expect_err("the report must fail"))
}

fn assert_names(error: &str, parts: &[&str]) {
    for part in parts {
        assert!(error.contains(part), "'{part}' is not named in: {error}");
    }
}

#[test]
fn combinational_class_pools_both_pins_by_hand() {
    let text = report(vec![(nor(false), nor(true))]);

    // rise delay in ps: A +10 +12 +12 +30, B +10 +3 -10 +40, so the middle two are 10 and 12.
    // In %: A +10 +6 +3 +3, B +20 +2 -3.33 +5, middle two 3 and 5. The largest +40 ps is +5%
    // (B at 0.5 ns, 0.01 pF) and the largest %, +20, lies at B 0.01 ns, 0.001 pF, +10 ps.
    assert_row(&text, "Delay", ["hand_nor", "combinational", "rise"], 8, [4.0, 11.0, 40.0, 5.0], "+20.00 at +10.00 ps");

    // fall delay in ps: A -1 -2 -6 -50, B 0 +1 -5 +20; in %: A -1.25 -1.25 -2 -7.14, B 0 +1 -2 +3.33
    assert_row(&text, "Delay", ["hand_nor", "combinational", "fall"], 8, [-1.25, -1.5, -50.0, -100.0 * 0.05 / 0.7], "same point");

    // rise transition in ps: A +20 +10 0 +50, B 0 -10 +20 0; in %: A +10 +2.5 0 +5, B 0 -5 +6.67 0
    assert_row(&text, "Transition", ["hand_nor", "combinational", "rise"], 8, [1.25, 5.0, 50.0, 5.0], "+10.00 at +20.00 ps");
    assert_row(&text, "Transition", ["hand_nor", "combinational", "fall"], 8, [0.0, 0.0, -3.0, -3.0], "same point");

    // the shifts and the table per sweep stay
    assert!(text.contains("| hand_nor | X0 | A | 0.5 | 44.54 |"), "{text}");
    assert!(
        text.contains("| hand_nor | A to Y combinational negative_unate | rise | 4 | +4.50 | +30.00 (+3.00%) | +3.75 | +50.00 (+5.00%) | hand-made | hand-made |"),
        "{text}"
    );
    assert!(text.contains("Each median is the middle of the pooled changes"), "{text}");
}

#[test]
fn largest_does_not_depend_on_the_order_of_points() {
    // the sweeps of B first: the largest rise (+40 ps) now comes before the smaller ones, and the
    // largest fall (-50 ps) after the smaller positive +20 ps
    let reversed = |aged: bool| {
        let mut cell = nor(aged);
        cell.sweeps.reverse();
        cell
    };
    let text = report(vec![(reversed(false), reversed(true))]);
    assert_row(&text, "Delay", ["hand_nor", "combinational", "rise"], 8, [4.0, 11.0, 40.0, 5.0], "+20.00 at +10.00 ps");
    assert_row(&text, "Delay", ["hand_nor", "combinational", "fall"], 8, [-1.25, -1.5, -50.0, -100.0 * 0.05 / 0.7], "same point");
}

#[test]
fn rise_and_fall_stay_apart() {
    // the aged rise and fall sweeps swapped: each edge now compares the other edge's aged values
    let mut swapped = nor(true);
    for sweep in &mut swapped.sweeps {
        sweep.output_rises = !sweep.output_rises;
    }
    let text = report(vec![(nor(false), swapped)]);
    let (_, rise, _) = row(&text, "Delay", "hand_nor", "combinational", "rise");
    assert!(rise[1] < -50.0, "{rise:?}");

    let text = report(vec![(nor(false), nor(true))]);
    let (_, rise, _) = row(&text, "Delay", "hand_nor", "combinational", "rise");
    let (_, fall, _) = row(&text, "Delay", "hand_nor", "combinational", "fall");
    assert!((rise[1] - 11.0).abs() < 0.006 && (fall[1] + 1.5).abs() < 0.006, "{rise:?} {fall:?}");
}

#[test]
fn side_states_give_the_slowest_at_each_point() {
    // a mux-like sweep with two side states; the slowest fresh delays are 0.12 (S=1), 0.20 (S=0),
    // 0.30 (S=0) and 0.50 (S=1), the slowest aged 0.126, 0.22, 0.35 (S=1) and 0.50, so the changes
    // are +6, +20, +50 and 0 ps, or +5, +10, +16.67 and 0%
    let mux = |aged: bool| {
        let (first, second) = if aged {
            ([[0.11, 0.22], [0.33, 0.44]], [[0.126, 0.207], [0.35, 0.50]])
        } else {
            ([[0.10, 0.20], [0.30, 0.40]], [[0.12, 0.18], [0.29, 0.50]])
        };
        let states = vec![state(false, first, [[0.1; 2]; 2]), state(true, second, [[0.2; 2]; 2])];
        result("hand_mux", aged, vec![sweep("A0", "Y", "combinational", true, states)], Vec::new())
    };
    let text = report(vec![(mux(false), mux(true))]);
    assert_row(&text, "Delay", ["hand_mux", "combinational", "rise"], 4, [7.5, 13.0, 50.0, 100.0 * 0.05 / 0.3], "same point");

    // the transition follows its state, so 0.3 ns, 0.001 pF moves from 0.1 to 0.2 ns
    assert_row(&text, "Transition", ["hand_mux", "combinational", "rise"], 4, [0.0, 0.0, 100.0, 100.0], "same point");
}

#[test]
fn disable_class_by_hand() {
    let text = report(vec![(nor(false), nor(true)), (einv(false), einv(true))]);

    // 0 to Z in ps: +3 +6 +3 -2, in %: +10 +15 +5 -2.5
    assert_row(&text, "Delay", ["hand_einv", "three_state_disable", "rise (0 to Z)"], 4, [7.5, 3.0, 6.0, 15.0], "same point");

    // 1 to Z in ps: +1 -5 +2 -1.5, in %: +4 -23.81 +40 -13.64 (the fresh -11 ps is taken by size)
    assert_row(&text, "Delay", ["hand_einv", "three_state_disable", "fall (1 to Z)"], 4, [(4.0 - 100.0 * 0.0015 / 0.011) / 2.0, -0.25, -5.0, -100.0 * 0.005 / 0.021], "+40.00 at +2.00 ps");
    assert_row(&text, "Delay", ["hand_einv", "three_state_enable", "rise"], 4, [10.0, 25.0, 40.0, 10.0], "same point");

    // no transition of a disable arc, and the cells in the order given
    assert!(!text.split("### Transition").nth(1).unwrap().contains("three_state_disable"), "{text}");
    assert!(text.find("| hand_nor | combinational").unwrap() < text.find("| hand_einv | three_state_enable").unwrap());
}

#[test]
fn a_missing_sweep_or_run_fails() {
    let mut fresh = nor(false);
    fresh.sweeps.remove(2);
    assert_names(&error(vec![(fresh, nor(true))]), &["hand_nor", "B to Y combinational", "rise", "no fresh sweep"]);

    let mut aged = nor(true);
    aged.sweeps.remove(1);
    assert_names(&error(vec![(nor(false), aged)]), &["hand_nor", "A to Y combinational", "fall", "no aged sweep"]);

    let mut twice = nor(true);
    twice.sweeps.push(twice.sweeps[0].clone());
    assert_names(&error(vec![(nor(false), twice)]), &["hand_nor", "A to Y combinational", "rise", "2 aged sweeps"]);

    let mut fresh = einv(false);
    fresh.disable.remove(1);
    assert_names(&error(vec![(fresh, einv(true))]), &["hand_einv", "TE_B to Z three_state_disable", "fall (1 to Z)", "no fresh run"]);

    let mut aged = einv(true);
    aged.disable.remove(0);
    assert_names(&error(vec![(einv(false), aged)]), &["hand_einv", "TE_B to Z three_state_disable", "rise (0 to Z)", "no aged run"]);

    let (mut fresh, mut aged) = (einv(false), einv(true));
    fresh.disable.clear();
    aged.disable.clear();
    assert_names(&error(vec![(fresh, aged)]), &["hand_einv", "three-state", "three_state_disable"]);
}

#[test]
fn a_grid_that_differs_fails() {
    let mut aged = nor(true);
    aged.sweeps[0].lattice_1[1] = 0.6;
    assert_names(&error(vec![(nor(false), aged)]), &["hand_nor", "A to Y combinational", "rise", "lattices differ"]);


    let mut aged = nor(true);
    aged.sweeps[3].lattice_2[1] = 0.02;
    assert_names(&error(vec![(nor(false), aged)]), &["hand_nor", "B to Y combinational", "fall", "external loads differ"]);

    let mut aged = einv(true);
    aged.disable[0].slews[2] = 0.6;
    assert_names(&error(vec![(einv(false), aged)]), &["hand_einv", "TE_B to Z three_state_disable", "rise (0 to Z)", "kit slew 0.5 ns is not a slew of both runs"]);

    let mut aged = einv(true);
    aged.disable[1].slews.remove(0);
    aged.disable[1].delays.remove(0);
    assert_names(&error(vec![(einv(false), aged)]), &["hand_einv", "TE_B to Z three_state_disable", "fall (1 to Z)", "kit slew 1.5 ns is not a slew of both runs"]);

    // a slew given twice
    let mut aged = einv(true);
    aged.disable[0].slews[1] = 0.01;
    assert_names(&error(vec![(einv(false), aged)]), &["hand_einv", "rise (0 to Z)", "the aged run holds slew 0.01 ns twice"]);

    // a slew that one run split off and the other did not is left out
    let mut aged = einv(true);
    aged.disable[0].slews.insert(2, 0.3);
    aged.disable[0].delays.insert(2, 9.0);
    let text = report(vec![(einv(false), aged)]);
    let (points, _, _) = row(&text, "Delay", "hand_einv", "three_state_disable", "rise (0 to Z)");
    assert_eq!(points, 4);
}

#[test]
fn a_missing_or_garbled_value_fails() {
    let mut aged = nor(true);
    aged.sweeps[3].states[0].delay[1][0] = f64::NAN;
    assert_names(&error(vec![(nor(false), aged)]), &["hand_nor", "B to Y combinational", "fall", "not simulated"]);

    let mut fresh = nor(false);
    fresh.sweeps[1].states[0].transition[0][1] = f64::INFINITY;
    assert_names(&error(vec![(fresh, nor(true))]), &["hand_nor", "A to Y combinational", "fall", "transition at 0.01 ns, 0.01 pF: inf ns fresh"]);

    let mut fresh = nor(false);
    fresh.sweeps[0].states[0].delay[0][0] = 0.0;
    assert_names(&error(vec![(fresh, nor(true))]), &["hand_nor", "A to Y combinational", "rise", "delay at 0.01 ns, 0.001 pF: 0 ns fresh"]);

    let mut aged = nor(true);
    aged.sweeps[0].states[0].delay[1].pop();
    assert_names(&error(vec![(nor(false), aged)]), &["hand_nor", "A to Y combinational", "rise", "aged", "does not hold a delay"]);

    let mut fresh = nor(false);
    fresh.sweeps[2].states[0].transition.pop();
    assert_names(&error(vec![(fresh, nor(true))]), &["hand_nor", "B to Y combinational", "rise", "fresh", "does not hold a transition"]);

    let mut aged = nor(true);
    aged.sweeps[2].states.clear();
    assert_names(&error(vec![(nor(false), aged)]), &["hand_nor", "B to Y combinational", "rise", "no side state"]);

    let mut aged = einv(true);
    aged.disable[1].delays[0] = f64::NAN;
    assert_names(&error(vec![(einv(false), aged)]), &["hand_einv", "three_state_disable", "fall (1 to Z)", "delay at 1.5 ns: -0.011 ns fresh and NaN ns aged"]);

    let mut fresh = einv(false);
    fresh.disable[0].delays.pop();
    assert_names(&error(vec![(fresh, einv(true))]), &["hand_einv", "three_state_disable", "rise (0 to Z)", "fresh run holds 3 delays at 4 slews"]);
}

#[test]
fn a_cell_paired_with_another_fails() {
    assert_names(&error(vec![(nor(false), einv(true))]), &["hand_nor is paired with hand_einv"]);

    let mut aged = nor(true);
    aged.corner = "tt_025C_1v80_nbti10y_sp50".into();
    assert_names(&error(vec![(nor(false), aged)]), &["hand_nor", "tt_025C_1v80_nbti10y_sp50", AGED]);
    assert_names(&error(vec![(nor(true), nor(true))]), &["hand_nor", "fresh results", "are aged"]);

    let mut aged = einv(true);
    aged.disable[1].cell = "hand_nor".into();
    assert_names(&error(vec![(einv(false), aged)]), &["hand_einv TE_B to Z three_state_disable fall (1 to Z)", "run is of hand_nor"]);

    // the second pair fails, so no report comes of the first
    assert!(ageing_report(AGED, &[(nor(false), nor(true)), (einv(false), nor(true))]).is_err());
}

/// A select pin with a positive and a negative unate sweep of each edge, as mux2i_1's S has.
fn mux(aged: bool) -> CellResult {
    let scale = if aged { 1.1 } else { 1.0 };
    let plane = |base: f64| [[base * scale, 2.0 * base * scale], [3.0 * base * scale, 4.0 * base * scale]];
    let mut sweeps = Vec::new();
    for (sense, base) in [("positive_unate", 0.1), ("negative_unate", 0.2)] {
        for output_rises in [true, false] {
            let mut found = comb("S", output_rises, plane(base), FALL_TRANSITION);
            found.timing_sense = sense.into();
            sweeps.push(found);
        }
    }
    result("hand_mux", aged, sweeps, Vec::new())
}

#[test]
fn sweeps_of_one_pin_and_edge_are_told_apart_by_their_sense() {
    let text = report(vec![(mux(false), mux(true))]);
    let start = text.find("## Change per sweep").expect("no table per sweep");
    let rows: Vec<&str> = text[start..].lines().filter(|line| line.starts_with("| hand_mux |")).collect();
    assert_eq!(rows.len(), 4, "{rows:?}");
    for (k, line) in rows.iter().enumerate() {
        let label: Vec<&str> = line.split('|').map(str::trim).skip(2).take(2).collect();
        for other in &rows[k + 1..] {
            let other_label: Vec<&str> = other.split('|').map(str::trim).skip(2).take(2).collect();
            assert_ne!(label, other_label, "two sweeps share the label {label:?}");
        }
    }
}

#[test]
fn lattices_split_apart_compare_on_their_shared_points() {
    // fresh and aged split at different places; the made-up values of the split points would
    // change every figure if they were paired
    let mut fresh = nor(false);
    let mut aged = nor(true);
    fresh.sweeps[0] = split_sweep(fresh.sweeps[0].clone(), 0.2, 0.005);
    aged.sweeps[0] = split_sweep(aged.sweeps[0].clone(), 0.3, 0.004);
    let text = report(vec![(fresh, aged)]);
    assert_row(&text, "Delay", ["hand_nor", "combinational", "rise"], 8, [4.0, 11.0, 40.0, 5.0], "+20.00 at +10.00 ps");

    // a split point that both share is paired too
    let mut fresh = nor(false);
    let mut aged = nor(true);
    fresh.sweeps[0] = split_sweep(fresh.sweeps[0].clone(), 0.2, 0.005);
    aged.sweeps[0] = split_sweep(aged.sweeps[0].clone(), 0.2, 0.004);
    let text = report(vec![(fresh, aged)]);
    let (points, _, _) = row(&text, "Delay", "hand_nor", "combinational", "rise");
    assert_eq!(points, 10, "the shared row at 0.2 ns adds two points");

    // a kit point on one lattice only is refused
    let mut aged = nor(true);
    aged.sweeps[0].lattice_1[1] = 0.6;
    assert_names(&error(vec![(nor(false), aged)]), &["hand_nor", "A to Y combinational", "kit slew 0.5 ns is not on both"]);
}
