use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use scaledlib::ageing::{AgeingTable, age_cell, stress_probabilities};
use scaledlib::cell::{CellModel, kit_spice_path};
use scaledlib::checks::aged::{check_aged_subckt, read_shift_table};
use scaledlib::sim::runner::RunLog;
use scaledlib::study::nbti_gates::{
    Edge, InputDelay, SLEW_ITERATIONS, StudyConfig, Stimulus, converge_slew, gate_model, increase, read_edge, slowest_input, stimuli,
};

use crate::common;

const GATES: [&str; 5] = ["inv_1", "nand2_1", "nand3_1", "nor2_1", "nor3_1"];

fn full(gate: &str) -> String {
    format!("sky130_fd_sc_hd__{gate}")
}

fn kit() -> (String, PathBuf) {
    let path = kit_spice_path().expect("PDK_ROOT must be set");
    (std::fs::read_to_string(&path).expect("kit netlist is readable"), path)
}

fn model(gate: &str) -> CellModel {
    let (text, path) = kit();
    gate_model(&full(gate), &text, &path).unwrap_or_else(|error| panic!("{gate}: {error:#}"))
}

fn input(pin: &str, rise_ns: f64, fall_ns: f64) -> InputDelay {
    InputDelay {
        pin: pin.into(),
        rise: Edge { delay_ns: rise_ns, transition_ns: 0.05 },
        fall: Edge { delay_ns: fall_ns, transition_ns: 0.05 },
    }
}

fn close(actual: f64, expected: f64, what: &str) {
    assert!((actual - expected).abs() < 1e-9, "{what}: {actual} against {expected}");
}

// slowest input and mean delay

#[test]
fn slowest_input_in_either_order() {
    let fast = input("A", 0.100, 0.060);
    let slow = input("B", 0.090, 0.080);
    assert_eq!(slowest_input(&[fast.clone(), slow.clone()]).unwrap().pin, "B");
    assert_eq!(slowest_input(&[slow, fast]).unwrap().pin, "B");
}

#[test]
fn slowest_input_goes_by_the_mean_not_the_larger_edge() {
    // A has the larger cell_rise, B the larger mean
    let a = input("A", 0.120, 0.020);
    let b = input("B", 0.100, 0.050);
    assert_eq!(slowest_input(&[a.clone(), b.clone()]).unwrap().pin, "B");
    assert_eq!(slowest_input(&[b, a]).unwrap().pin, "B");
}

#[test]
fn increase_at_one_point_by_hand() {
    // fresh: rise 100 ps, fall 60 ps, mean 80 ps; aged: rise 110 ps, fall 58 ps, mean 84 ps
    let fresh = input("A", 0.100, 0.060);
    let aged = input("A", 0.110, 0.058);
    let figures = increase(&fresh, &aged).unwrap();
    close(figures.rise_pct, 10.0, "rise");
    close(figures.fall_pct, -10.0 / 3.0, "fall");
    close(figures.mean_pct, 5.0, "mean");
}

#[test]
fn swapped_rise_and_fall_change_the_figures() {
    let fresh = input("A", 0.100, 0.060);
    let aged = input("A", 0.110, 0.058);
    let swapped = input("A", 0.058, 0.110);
    let right = increase(&fresh, &aged).unwrap();
    let wrong = increase(&fresh, &swapped).unwrap();
    close(wrong.rise_pct, -42.0, "swapped rise");
    close(wrong.fall_pct, 100.0 * (0.110 / 0.060 - 1.0), "swapped fall");
    assert!((wrong.rise_pct - right.rise_pct).abs() > 50.0);
    assert!((wrong.fall_pct - right.fall_pct).abs() > 50.0);
}

#[test]
fn missing_delays_and_other_inputs_fail() {
    assert!(slowest_input(&[]).is_err());
    for bad in [f64::NAN, f64::INFINITY, 0.0, -0.01] {
        let error = format!("{:#}", slowest_input(&[input("A", 0.1, 0.06), input("B", bad, 0.06)]).unwrap_err());
        assert!(error.contains("input B") && error.contains("cell_rise"), "{error}");
        assert!(slowest_input(&[input("A", 0.1, bad)]).is_err());
        assert!(increase(&input("A", 0.1, 0.06), &input("A", 0.1, bad)).is_err());
    }
    let error = format!("{:#}", increase(&input("A", 0.1, 0.06), &input("B", 0.1, 0.06)).unwrap_err());
    assert!(error.contains("fresh input A") && error.contains("aged input B"), "{error}");
}

// reading a run

fn log(text: &str) -> RunLog {
    RunLog { dir: PathBuf::from("."), deck: PathBuf::from("edge.sp"), text: text.to_string() }
}

fn nand2_a_rise() -> Stimulus {
    Stimulus { pin: "A".into(), output_rises: true, input_rises: false, side: vec![("B".into(), true)] }
}

#[test]
fn one_point_is_read_in_nanoseconds() {
    let run = log("delay = 8.5e-11 targ= 2e-10 trig= 1e-10\ntransition = 6.0e-11 targ= 1 trig= 0\npoint B=1 6.6e-02 8.2e-03\n");
    let edge = read_edge(&run, &nand2_a_rise()).unwrap();
    close(edge.delay_ns, 0.085, "delay");
    close(edge.transition_ns, 0.060, "transition");
}

#[test]
fn missing_or_garbled_runs_fail() {
    let stimulus = nand2_a_rise();
    for (text, what) in [
        ("", "no point"),
        ("delay = 8.5e-11\ntransition = 6.0e-11\n", "no marker"),
        ("delay = failed\ntransition = 6.0e-11\npoint B=1 0.066 0.0082\n", "failed delay"),
        ("delay = 8.5e-11\npoint B=1 0.066 0.0082\n", "no transition"),
        ("delay = 8.5e-11\ndelay = 8.6e-11\ntransition = 6e-11\npoint B=1 0.066 0.0082\n", "delay twice"),
        ("delay = 8.5e-11\ntransition = 6e-11\npoint B=1 0.066 0.0082\ndelay = 8.5e-11\ntransition = 6e-11\npoint B=1 0.066 0.0082\n", "two points"),
        ("delay = 8.5e-11\ntransition = 6e-11\npoint B=0 0.066 0.0082\n", "other side state"),
        ("delay = 8.5e-11\ntransition = -6e-11\npoint B=1 0.066 0.0082\n", "negative transition"),
        ("delay = -8.5e-11\ntransition = 6e-11\npoint B=1 0.066 0.0082\n", "negative delay"),
    ] {
        assert!(read_edge(&log(text), &stimulus).is_err(), "{what} was read");
    }
}

// input ramp

#[test]
fn converging_ramp_stops_when_two_agree() {
    // s -> 0.5 s + 0.05 settles at 0.1 ns
    let ramps = converge_slew(0.053, |slew| Ok(0.5 * slew + 0.05)).unwrap();
    assert!(ramps.len() <= SLEW_ITERATIONS + 1);
    let last = ramps[ramps.len() - 1];
    let before = ramps[ramps.len() - 2];
    assert!((last - before).abs() <= 0.005 * before, "{ramps:?}");
    assert!((last - 0.1).abs() < 0.001, "{ramps:?}");
}

#[test]
fn ramp_just_inside_and_just_past_the_agreement() {
    assert_eq!(converge_slew(0.1, |slew| Ok(slew * 1.0049)).unwrap().len(), 2);
    let error = format!("{:#}", converge_slew(0.1, |slew| Ok(slew * 1.0051)).unwrap_err());
    assert!(error.contains("did not settle") && error.contains(&format!("{SLEW_ITERATIONS} runs")), "{error}");
}

#[test]
fn non_converging_ramp_is_refused() {
    let mut runs = 0;
    let error = format!(
        "{:#}",
        converge_slew(0.05, |slew| {
            runs += 1;
            Ok(if runs % 2 == 1 { slew * 2.0 } else { slew / 2.0 })
        })
        .unwrap_err()
    );
    assert_eq!(runs, SLEW_ITERATIONS);
    assert!(error.contains("did not settle"), "{error}");
    assert!(converge_slew(0.05, |slew| Ok(2.0 * slew)).is_err());
    assert!(converge_slew(0.05, |_| Ok(f64::NAN)).is_err());
    assert!(converge_slew(0.05, |_| Ok(0.0)).is_err());
    assert!(converge_slew(0.05, |_| anyhow::bail!("ngspice failed")).is_err());
}

// gates and configuration

#[test]
fn gate_not_in_the_kit_fails_by_name() {
    let (text, path) = kit();
    let error = format!("{:#}", gate_model("sky130_fd_sc_hd__nokit_1", &text, &path).unwrap_err());
    assert!(error.contains("sky130_fd_sc_hd__nokit_1") && error.contains("$PDK_ROOT"), "{error}");
    let error = format!("{:#}", gate_model("nokit__inv_1", &text, &path).unwrap_err());
    assert!(error.contains("nokit__inv_1") && error.contains("sky130_fd_sc_hd"), "{error}");

    let committed = std::fs::read_to_string(common::root("config/nbti_gates.toml")).unwrap();
    let wrong = committed.replace("\"sky130_fd_sc_hd__inv_1\"", "\"nokit__inv_1\"");
    let error = format!("{:#}", StudyConfig::parse(&wrong).unwrap_err());
    assert!(error.contains("nokit__inv_1"), "{error}");
}

#[test]
fn committed_configuration_holds_the_four_aged_corners() {
    let study = StudyConfig::load(&common::root("config/nbti_gates.toml")).unwrap();
    assert_eq!(study.gates, GATES.map(full).to_vec());
    let names: Vec<(&str, &str, f64)> = study
        .variants
        .iter()
        .map(|variant| (variant.name.as_str(), variant.corner.name.as_str(), variant.corner.ageing.as_ref().unwrap().stress_vdd))
        .collect();
    assert_eq!(
        names,
        [
            ("tt_025C_1v80_nbti3y_sp50", "tt_025C_1v80_nbti3y_sp50", 1.8),
            ("ss_100C_1v60_nbti10y_dc", "ss_100C_1v60_nbti10y_dc", 1.8),
            ("ss_100C_1v60_nbti10y_sp50", "ss_100C_1v60_nbti10y_sp50", 1.8),
            ("ss_100C_1v60_nbti10y_sp50_standby", "ss_100C_1v60_nbti10y_sp50", 1.6),
        ]
    );
    let bases: Vec<String> = study.base_corners().into_iter().map(|corner| corner.name).collect();
    assert_eq!(bases, ["tt_025C_1v80", "ss_100C_1v60"]);
}

#[test]
fn bad_configurations_fail() {
    let committed = std::fs::read_to_string(common::root("config/nbti_gates.toml")).unwrap();
    for (text, what) in [
        (committed.replace("name = \"ss_100C_1v60_nbti10y_sp50_standby\"", "name = \"ss_100C_1v60_nbti10y_sp50\""), "variant twice"),
        (committed.replace("name = \"ss_100C_1v60_nbti10y_dc\"\n", "name = \"ss/dc\"\n"), "folder name"),
        (committed.replace("\"sky130_fd_sc_hd__nand2_1\",", "\"sky130_fd_sc_hd__inv_1\","), "gate twice"),
        (committed.replace("name = \"ss_100C_1v60_nbti10y_dc\", process", "name = \"ss_100C_1v60_nbti10y_sp50\", process"), "corner name against its ageing"),
        (committed.replace("ageing = { years = 3, signal_probability = 0.5 }", "extra = 1"), "unknown field"),
        ("gates = []\n".to_string(), "no gates"),
        ("gates = [\"sky130_fd_sc_hd__inv_1\"]\n".to_string(), "no variants"),
        (
            "gates = [\"sky130_fd_sc_hd__inv_1\"]\n[[variant]]\nname = \"fresh\"\ncorner = { name = \"tt_025C_1v80\", process = \"tt\", vdd = 1.8, temp = 25 }\n".to_string(),
            "fresh corner",
        ),
    ] {
        assert!(StudyConfig::parse(&text).is_err(), "{what} was taken");
    }
}

#[test]
fn every_input_is_timed_with_the_others_non_controlling() {
    let side = |gate: &str| -> Vec<(String, bool, bool, Vec<(String, bool)>)> {
        stimuli(&model(gate))
            .unwrap()
            .into_iter()
            .flat_map(|(rise, fall)| [rise, fall])
            .map(|stimulus| (stimulus.pin, stimulus.output_rises, stimulus.input_rises, stimulus.side))
            .collect()
    };
    let b = |level: bool| vec![("B".to_string(), level)];
    assert_eq!(
        side("nand2_1"),
        [
            ("A".into(), true, false, b(true)),
            ("A".into(), false, true, b(true)),
            ("B".into(), true, false, vec![("A".into(), true)]),
            ("B".into(), false, true, vec![("A".into(), true)]),
        ]
    );
    let nor3 = side("nor3_1");
    assert_eq!(nor3.len(), 6);
    for (pin, _, _, others) in &nor3 {
        assert_eq!(others.len(), 2, "{pin}");
        assert!(others.iter().all(|(other, level)| other != pin && !level), "{pin}: {others:?}");
    }
    assert_eq!(side("inv_1"), [("A".into(), true, false, vec![]), ("A".into(), false, true, vec![])]);
}

// stress probabilities and shifts

#[test]
fn stress_probabilities_match_the_hand_calculation() {
    let hand: [(&str, &[(&str, f64)]); 5] = [
        ("inv_1", &[("X1", 0.5)]),
        ("nand2_1", &[("X0", 0.5), ("X1", 0.5)]),
        ("nand3_1", &[("X0", 0.5), ("X4", 0.5), ("X5", 0.5)]),
        ("nor2_1", &[("X0", 0.5), ("X3", 0.25)]),
        ("nor3_1", &[("X2", 0.5), ("X4", 0.125), ("X5", 0.25)]),
    ];
    for (gate, expected) in hand {
        let model = model(gate);
        let signal = model.inputs.iter().map(|pin| (pin.clone(), 0.5)).collect();
        let program: BTreeMap<String, f64> = stress_probabilities(&model, &signal, 0.5).unwrap().into_iter().collect();
        let expected: BTreeMap<String, f64> = expected.iter().map(|(device, alpha)| (device.to_string(), *alpha)).collect();
        assert_eq!(program, expected, "{gate}");
    }
}

fn check_shifts(table: &Path, variants: &[&str]) {
    let study = StudyConfig::load(&common::root("config/nbti_gates.toml")).unwrap();
    let ageing = AgeingTable::load(&common::root("config/ageing.toml")).unwrap();
    let hand = read_shift_table(table).unwrap();
    let (kit_text, _) = kit();
    for name in variants {
        let variant = study.variants.iter().find(|variant| variant.name == *name).unwrap();
        for gate in GATES {
            let cell = full(gate);
            let (_, text) = age_cell(&model(gate), &kit_text, &variant.corner, &ageing, None).unwrap();
            let expected = hand.shifts(&variant.corner.name, &cell).unwrap();
            let rows = check_aged_subckt(&kit_text, &text, &cell, expected).unwrap();
            let failed: Vec<_> = rows.iter().filter(|row| !row.passed()).collect();
            assert!(failed.is_empty(), "{name} {gate}: {failed:?}");
        }
    }
}

#[test]
fn aged_netlists_meet_the_hand_shifts() {
    check_shifts(
        &common::root("tests/cases/nbti_gates/shifts.toml"),
        &["tt_025C_1v80_nbti3y_sp50", "ss_100C_1v60_nbti10y_dc", "ss_100C_1v60_nbti10y_sp50"],
    );
    check_shifts(&common::root("tests/cases/nbti_gates/standby.toml"), &["ss_100C_1v60_nbti10y_sp50_standby"]);
}

#[test]
fn standby_shifts_are_not_those_of_the_full_supply() {
    let study = StudyConfig::load(&common::root("config/nbti_gates.toml")).unwrap();
    let ageing = AgeingTable::load(&common::root("config/ageing.toml")).unwrap();
    let hand = read_shift_table(&common::root("tests/cases/nbti_gates/shifts.toml")).unwrap();
    let (kit_text, _) = kit();
    let standby = study.variants.iter().find(|variant| variant.name.ends_with("_standby")).unwrap();
    let cell = full("nor3_1");
    let (_, text) = age_cell(&model("nor3_1"), &kit_text, &standby.corner, &ageing, None).unwrap();
    let rows = check_aged_subckt(&kit_text, &text, &cell, hand.shifts(&standby.corner.name, &cell).unwrap()).unwrap();
    assert!(rows.iter().any(|row| !row.passed()), "the 1.60 V netlist met the 1.80 V shifts");
}

#[test]
fn edge_deck_measures_the_edge_it_names() {
    use scaledlib::study::nbti_gates::{Bench, edge_deck};
    let model = model("nand2_1");
    let corner = common::tt();
    let kit = scaledlib::liberty::parse_file(&corner.kit_liberty().unwrap()).unwrap();
    let conventions = scaledlib::liberty::conventions(&kit).unwrap();
    let bench = Bench { model: &model, corner: &corner, conventions: &conventions, subckt: Path::new("sky130_fd_sc_hd__nand2_1.sp") };
    let (rise, fall) = stimuli(&model).unwrap().remove(0);
    let text = edge_deck(&bench, &rise, 0.06, 0.008).unwrap();
    assert!(text.contains("TRIG v(A) VAL=9.000000e-1 FALL=1 TARG v(Y) VAL=9.000000e-1 RISE=1"), "{text}");
    assert!(text.contains("TRIG v(Y) VAL=3.600000e-1 RISE=1 TARG v(Y) VAL=1.440000e0 RISE=1"), "{text}");
    assert!(text.contains("alter @VB[dc] = 1.8"), "{text}");
    assert!(text.contains("alter CLOAD = 8.000000e-15"), "{text}");
    // 60 ps between 20% and 80% is a 100 ps ramp from rail to rail
    assert!(text.contains("alter @VA[pwl] = [ 0 1.8 1.000000e-10 1.8 2.000000e-10 0.0 ]"), "{text}");
    let text = edge_deck(&bench, &fall, 0.06, 0.008).unwrap();
    assert!(text.contains("TRIG v(A) VAL=9.000000e-1 RISE=1 TARG v(Y) VAL=9.000000e-1 FALL=1"), "{text}");
    assert!(text.contains("TRIG v(Y) VAL=1.440000e0 FALL=1 TARG v(Y) VAL=3.600000e-1 FALL=1"), "{text}");
}
