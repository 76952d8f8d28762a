use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use scaledlib::ageing::{AgeingInput, AgeingTable, age_cell, stress_probabilities, write_aged_netlist};
use scaledlib::cell::{CellModel, kit_spice_path};
use scaledlib::checks::aged::{aged_netlists_in, check_aged_subckt, read_shift_table};
use scaledlib::sim::runner::RunLog;
use scaledlib::study::nbti_gates::{
    AgedGate, Edge, FreshGate, InputDelay, SLEW_ITERATIONS, Study, StudyConfig, Stimulus, Variant, converge_slew, gate_model, increase, read_edge, slowest_input, stimuli, study_dir,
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

const SHIFTS: &str = "tests/cases/aged/shifts.toml";

/// Every variant's aged gates written where the study writes them, under BUILD.
fn write_study_netlists(build: &Path) {
    let study = StudyConfig::load(&common::root("config/nbti_gates.toml")).unwrap();
    let ageing = AgeingInput::load(&common::root("config/ageing.toml"), None).unwrap();
    let (kit_text, _) = kit();
    for variant in &study.variants {
        let folder = study_dir(build).join(&variant.name).join("netlist").join(&variant.corner.name);
        for gate in GATES {
            write_aged_netlist(&model(gate), &kit_text, &variant.corner, &ageing, &folder).unwrap();
        }
    }
}

fn check_study_netlists(build: &Path, shifts: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_scaledlib"))
        .args(["check", "aged-netlists", "--study", "config/nbti_gates.toml", "--shifts"])
        .arg(shifts)
        .arg("--build")
        .arg(build)
        .current_dir(common::root("."))
        .output()
        .unwrap()
}

#[test]
fn aged_netlists_meet_the_hand_shifts() {
    let build = common::run_dir("nbti_gates", "netlists");
    write_study_netlists(&build);
    let folders: Vec<(String, PathBuf)> = StudyConfig::load(&common::root("config/nbti_gates.toml"))
        .unwrap()
        .variants
        .iter()
        .map(|variant| (variant.name.clone(), study_dir(&build).join(&variant.name).join("netlist").join(&variant.corner.name)))
        .collect();
    let report = aged_netlists_in(&folders, &GATES.map(full), &common::root(SHIFTS)).unwrap();
    assert!(report.passed(), "{}", report.table());
    assert_eq!(report.rows.len(), 4 * 2 * (1 + 2 + 3 + 2 + 3), "every PMOS and every NMOS of the five gates at four variants");

    let output = check_study_netlists(&build, &common::root(SHIFTS));
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{printed}{}", String::from_utf8_lossy(&output.stderr));
    assert!(printed.contains("| ss_100C_1v60_nbti10y_sp50_standby | sky130_fd_sc_hd__nor3_1 | X4 |"), "{printed}");
    assert!(printed.contains("88 devices checked, 0 netlists unreadable, 0 failures"), "{printed}");
}

#[test]
fn study_netlist_check_fails_on_a_missing_gate_or_a_wrong_shift() {
    let build = common::run_dir("nbti_gates", "netlists_missing");
    write_study_netlists(&build);
    let standby = study_dir(&build).join("ss_100C_1v60_nbti10y_sp50_standby/netlist/ss_100C_1v60_nbti10y_sp50");
    std::fs::remove_file(standby.join("sky130_fd_sc_hd__nand3_1.sp")).unwrap();
    let output = check_study_netlists(&build, &common::root(SHIFTS));
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(!output.status.success());
    assert!(printed.contains("ss_100C_1v60_nbti10y_sp50_standby sky130_fd_sc_hd__nand3_1: cannot read"), "{printed}");

    let build = common::run_dir("nbti_gates", "netlists_shift");
    write_study_netlists(&build);
    let text = std::fs::read_to_string(common::root(SHIFTS)).unwrap();
    let wrong = text.replace("sky130_fd_sc_hd__nor2_1 = { X0 = 27.80, X3 = 24.76 }", "sky130_fd_sc_hd__nor2_1 = { X0 = 27.80, X3 = 24.87 }");
    assert_ne!(wrong, text);
    let shifts = build.join("shifts.toml");
    std::fs::write(&shifts, wrong).unwrap();
    let output = check_study_netlists(&build, &shifts);
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(!output.status.success());
    assert!(printed.contains("ss_100C_1v60_nbti10y_sp50_standby sky130_fd_sc_hd__nor2_1 X3"), "{printed}");
}

#[test]
fn standby_shifts_are_not_those_of_the_full_supply() {
    let study = StudyConfig::load(&common::root("config/nbti_gates.toml")).unwrap();
    let ageing = AgeingTable::load(&common::root("config/ageing.toml")).unwrap();
    let hand = read_shift_table(&common::root(SHIFTS)).unwrap();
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

// sentences of the results file

fn studied(gate: &str, variant: &str, years: f64, shifts_mv: &[f64], fresh_ps: (f64, f64), aged_ps: (f64, f64)) -> AgedGate {
    use scaledlib::ageing::{AgeingRecord, DeviceShift};
    use scaledlib::config::{Ageing, Corner};
    let fresh = FreshGate {
        gate: full(gate),
        corner: "tt_025C_1v80".into(),
        pin_capacitance_pf: 0.002,
        load_pf: 0.008,
        ramps_ns: vec![0.053, 0.08],
        inputs: vec![input("A", fresh_ps.0 * 1e-3, fresh_ps.1 * 1e-3)],
    };
    let ageing = Ageing { years, signal_probability: Some(0.5), dc: false, stress_temp: 100.0, stress_vdd: 1.8 };
    let corner = Corner { name: variant.into(), process: "tt".into(), vdd: 1.8, temp: 25.0, ageing: Some(ageing) };
    let record = AgeingRecord {
        years,
        signal_probability: Some(0.5),
        stress_temp: 100.0,
        stress_vdd: 1.8,
        dvt_ref_mv: 50.0,
        k_volts: 0.0,
        k_override: None,
        assumptions: String::new(),
        devices: shifts_mv
            .iter()
            .enumerate()
            .map(|(index, shift_mv)| DeviceShift { device: format!("X{index}"), gate: "A".into(), alpha: 0.5, shift_mv: *shift_mv })
            .collect(),
    };
    let variant = Variant { name: variant.into(), corner };
    AgedGate::new(fresh, &variant, record, vec![input("A", aged_ps.0 * 1e-3, aged_ps.1 * 1e-3)]).unwrap()
}

fn study(gates: Vec<AgedGate>) -> Study {
    Study { run: "hand".into(), config: "hand".into(), ngspice: "ngspice-45".into(), gates }
}

/// NOR gates at 4% and 6% mean increase, NAND gates at 2% and 3%, by hand: 5.00% against 2.50%,
/// 2.50 points, twice as much.
fn three_year_gates(variant: &str, nor_first: bool) -> Vec<AgedGate> {
    // nor: rise 300 ps and fall 100 ps, so a rise increase of 16/3% and 8% gives 4% and 6% in the mean
    let nors = vec![
        studied("nor2_1", variant, 3.0, &[36.45, 32.47], (300.0, 100.0), (316.0, 100.0)),
        studied("nor3_1", variant, 3.0, &[28.93, 36.45, 32.47], (300.0, 100.0), (324.0, 100.0)),
    ];
    // nand: rise 120 ps and fall 80 ps, so a rise increase of 10/3% and 5% gives 2% and 3%
    let nands = vec![
        studied("nand2_1", variant, 3.0, &[36.45, 36.45], (120.0, 80.0), (124.0, 80.0)),
        studied("nand3_1", variant, 3.0, &[36.45, 36.45, 36.45], (120.0, 80.0), (126.0, 80.0)),
    ];
    if nor_first { [nors, nands].concat() } else { [nands, nors].concat() }
}

#[test]
fn nor_against_nand_by_hand_in_either_order() {
    for nor_first in [true, false] {
        let study = study(three_year_gates("tt_025C_1v80_nbti3y_sp50", nor_first));
        let (nor, nand, points) = study.nor_against_nand("tt_025C_1v80_nbti3y_sp50").unwrap();
        close(nor, 5.0, "nor");
        close(nand, 2.5, "nand");
        close(points, 2.5, "points");
        let sentence = study.nor_sentence().unwrap();
        assert!(sentence.contains("degrade more than the NAND gates, at tt_025C_1v80_nbti3y_sp50 by 2.50 points (5.00% against 2.50%"), "{sentence}");
        assert!(sentence.contains("2.00 times as much") && sentence.contains("10.49 points"), "{sentence}");
        let order: Vec<&str> = study.ordering("tt_025C_1v80_nbti3y_sp50").iter().map(|gate| gate.gate.as_str()).collect();
        assert_eq!(order, ["nor3_1", "nor2_1", "nand3_1", "nand2_1"].map(full));
    }
}

#[test]
fn nor_sentence_follows_the_sign_and_the_other_corners() {
    // NOR and NAND figures exchanged: the NOR gates degrade less
    let mut exchanged = three_year_gates("tt_025C_1v80_nbti3y_sp50", true);
    for gate in &mut exchanged {
        gate.gate = if gate.gate.contains("nor") { gate.gate.replace("nor", "nand") } else { gate.gate.replace("nand", "nor") };
    }
    let sentence = study(exchanged.clone()).nor_sentence().unwrap();
    assert!(sentence.contains("degrade less than the NAND gates") && sentence.contains("by 2.50 points"), "{sentence}");

    // the three-year corner is taken wherever it stands, and a corner that disagrees is named
    let mut gates = exchanged.into_iter().map(|mut gate| {
        gate.variant = "ss_100C_1v60_nbti10y_sp50".into();
        gate.ageing.years = 10.0;
        gate
    }).collect::<Vec<_>>();
    gates.extend(three_year_gates("tt_025C_1v80_nbti3y_sp50", true));
    let study = study(gates);
    assert_eq!(study.slides_variant(), Some("tt_025C_1v80_nbti3y_sp50"));
    let sentence = study.nor_sentence().unwrap();
    assert!(sentence.contains("degrade more than the NAND gates, at tt_025C_1v80_nbti3y_sp50"), "{sentence}");
    assert!(sentence.ends_with("and not so at ss_100C_1v60_nbti10y_sp50."), "{sentence}");
}

#[test]
fn why_sentence_by_hand() {
    let sentence = study(three_year_gates("tt_025C_1v80_nbti3y_sp50", true)).why_sentence().unwrap();
    // nor: rise increases 16/3% and 8%, 6.67% on average, rise share 300/400; nand: 10/3% and 5%, 4.17%, share 120/200
    assert!(sentence.contains("moves cell_fall by at most 0.00%"), "{sentence}");
    assert!(sentence.contains("shifted by 28.93 to 36.45 mV, where its cell_rise grows by 6.67% on average and makes up 75.0% of its fresh delay"), "{sentence}");
    assert!(sentence.contains("shifted by 36.45 mV, and has its NMOS in series, where its cell_rise grows by 4.17% and makes up 60.0%"), "{sentence}");
    assert!(sentence.ends_with("so both the larger increase of cell_rise and its larger share raise the mean increase of the NOR gates."), "{sentence}");

    // nand with the larger rise increase, then with the larger share
    let variant = "tt_025C_1v80_nbti3y_sp50";
    let nors = || vec![studied("nor2_1", variant, 3.0, &[36.45], (300.0, 100.0), (312.0, 100.0))];
    let mut gates = nors();
    gates.push(studied("nand2_1", variant, 3.0, &[36.45], (120.0, 80.0), (126.0, 80.0)));
    let sentence = study(gates).why_sentence().unwrap();
    assert!(sentence.ends_with("so only the larger share of cell_rise raises the mean increase of the NOR gates."), "{sentence}");
    let mut gates = nors();
    gates.push(studied("nand2_1", variant, 3.0, &[36.45], (360.0, 40.0), (367.2, 40.0)));
    let sentence = study(gates).why_sentence().unwrap();
    assert!(sentence.ends_with("so only the larger increase of cell_rise raises the mean increase of the NOR gates."), "{sentence}");

    // a falling edge that moves more than a rising one is not put down to the PMOS alone
    let mut gates = nors();
    gates.push(studied("nand2_1", variant, 3.0, &[36.45], (120.0, 80.0), (126.0, 88.0)));
    let sentence = study(gates).why_sentence().unwrap();
    assert!(sentence.starts_with("NBTI shifts only the PMOS, yet at tt_025C_1v80_nbti3y_sp50 it moves cell_fall by up to 10.00%"), "{sentence}");
}

// results file and second simulation

use scaledlib::study::nbti_gates::{
    Agreement, DelayRow, PointRow, Printed, Results, SECOND_AGREEMENT, SecondSimulation, base_corner, increase_misses, load_miss, read_second, second_agreements,
    second_simulation,
};

const SECOND_GATE: &str = "nand2_1";
const SECOND_VARIANT: &str = "tt_025C_1v80_nbti3y_sp50";

fn committed() -> String {
    std::fs::read_to_string(common::root("doc/results/nbti_gates.md")).expect("doc/results/nbti_gates.md is committed")
}

fn testbench() -> PathBuf {
    common::root(&format!("tests/cases/nbti_gates/{}.sp", full(SECOND_GATE)))
}

/// The text with the cells of every table row of `width` cells that starts with `first` changed.
fn edited(text: &str, first: [&str; 2], width: usize, edit: impl Fn(&mut Vec<String>)) -> String {
    let mut found = 0;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            let mut cells: Vec<String> = line.trim().trim_matches('|').split('|').map(|cell| cell.trim().to_string()).collect();
            if !line.starts_with('|') || cells.len() != width || cells[0] != first[0] || cells[1] != first[1] {
                return line.to_string();
            }
            found += 1;
            edit(&mut cells);
            format!("| {} |", cells.join(" | "))
        })
        .collect();
    assert_eq!(found, 1, "one row of {first:?} is edited");
    lines.join("\n") + "\n"
}

fn delay_row(fresh: [f64; 3], aged: [f64; 3], increase: [f64; 3]) -> DelayRow {
    let printed = |[rise, fall, mean]: [f64; 3]| Printed { rise, fall, mean };
    DelayRow {
        gate: "nand2_1".into(),
        variant: SECOND_VARIANT.into(),
        input: "B".into(),
        fresh_ps: printed(fresh),
        aged_ps: printed(aged),
        increase_pct: printed(increase),
    }
}

#[test]
fn committed_results_read_back_and_follow_their_delays() {
    let results = Results::parse(&committed()).unwrap();
    assert_eq!(results.run, "make-study");
    assert_eq!(results.points.len(), 10);
    assert_eq!(results.delays.len(), 20);
    for point in &results.points {
        assert_eq!(load_miss(point), None);
    }
    for row in &results.delays {
        assert!(increase_misses(row).is_empty(), "{:?}", increase_misses(row));
    }
}

#[test]
fn garbled_results_fail() {
    let text = committed();
    let width = 12;
    for (garbled, what) in [
        (text.replace("## Delays", "## Delay"), "no delay section"),
        (text.replace("## Operating points", "## Points"), "no operating point section"),
        (text.replace("| fresh cell_rise (ps) | fresh cell_fall (ps) |", "| fresh cell_fall (ps) | fresh cell_rise (ps) |"), "header"),
        (edited(&text, [SECOND_GATE, SECOND_VARIANT], width, |cells| cells[4] = "83.3x".into()), "number"),
        (edited(&text, [SECOND_GATE, SECOND_VARIANT], width, |cells| cells[9] = "NaN".into()), "not finite"),
        (edited(&text, [SECOND_GATE, SECOND_VARIANT], width, |cells| { cells.pop(); }), "short row"),
        (text.replace("run make-study, ", ""), "no run"),
    ] {
        assert!(Results::parse(&garbled).is_err(), "{what} was read");
    }
    let error = format!("{:#}", Results::load(Path::new("doc/results/nokit.md")).unwrap_err());
    assert!(error.contains("doc/results/nokit.md"), "{error}");

    let results = Results::parse(&text).unwrap();
    assert!(results.delay("nokit_1", SECOND_VARIANT).is_err());
    let mut twice = results.clone();
    twice.delays.push(twice.delays[0].clone());
    assert!(twice.delay(&twice.delays[0].gate.clone(), &twice.delays[0].variant.clone()).is_err());
}

#[test]
fn increases_just_past_the_printed_rounding_fail() {
    // 105.00 ps against 100.00 ps is 5.00%, within 100 * 0.005 * (1/100 + 105/100^2) + 0.005 = 0.01525 points
    assert!(increase_misses(&delay_row([100.0, 80.0, 90.0], [105.0, 80.0, 92.5], [5.0, 0.0, 2.7778])).is_empty());
    assert!(increase_misses(&delay_row([100.0, 80.0, 90.0], [105.0, 80.0, 92.5], [5.015, 0.0, 2.7778])).is_empty());
    assert!(increase_misses(&delay_row([100.0, 80.0, 90.0], [105.0, 80.0, 92.5], [4.985, 0.0, 2.7778])).is_empty());
    assert_eq!(increase_misses(&delay_row([100.0, 80.0, 90.0], [105.0, 80.0, 92.5], [5.016, 0.0, 2.7778])).len(), 1);
    assert_eq!(increase_misses(&delay_row([100.0, 80.0, 90.0], [105.0, 80.0, 92.5], [4.984, 0.0, 2.7778])).len(), 1);
    // rise and fall increases swapped
    assert_eq!(increase_misses(&delay_row([100.0, 80.0, 90.0], [105.0, 80.0, 92.5], [0.0, 5.0, 2.7778])).len(), 2);
    // a mean that is not the mean of its edges, in either direction
    assert_eq!(increase_misses(&delay_row([100.0, 80.0, 90.02], [105.0, 80.0, 92.5], [5.0, 0.0, 2.75])).len(), 1);
    assert_eq!(increase_misses(&delay_row([100.0, 80.0, 89.98], [105.0, 80.0, 92.5], [5.0, 0.0, 2.80])).len(), 1);
}

#[test]
fn load_just_past_the_printed_rounding_fails() {
    let point = |load_ff: f64| PointRow {
        gate: "nand2_1".into(),
        corner: "tt_025C_1v80".into(),
        input: "B".into(),
        capacitance_ff: 2.0,
        load_ff,
        ramp_ps: 80.0,
    };
    // four times 2.000 fF, each printed to 0.0005 fF: 0.0025 fF
    assert_eq!(load_miss(&point(8.002)), None);
    assert_eq!(load_miss(&point(7.998)), None);
    assert!(load_miss(&point(8.003)).is_some());
    assert!(load_miss(&point(7.997)).is_some());
    assert!(load_miss(&point(4.0)).is_some());
}

#[test]
fn agreement_just_inside_and_just_past_two_percent() {
    let agreement = |printed: f64, simulated: f64| Agreement { figure: "delay".into(), printed, simulated };
    assert_eq!(SECOND_AGREEMENT, 0.02);
    assert!(agreement(101.99, 100.0).passed());
    assert!(agreement(98.01, 100.0).passed());
    assert!(!agreement(102.01, 100.0).passed());
    assert!(!agreement(97.99, 100.0).passed());
    // the simulation larger, then the file
    assert!(!agreement(100.0, 102.1).passed());
    assert!(!agreement(102.1, 100.0).passed());
    assert!(!agreement(200.0, 100.0).passed());
}

#[test]
fn missing_or_garbled_second_runs_fail() {
    let measures = "fresh_rise = 1.19e-10\nfresh_fall = 8.3e-11\naged_rise = 1.24e-10\naged_fall = 8.3e-11\nramp_rise = 9.5e-11\nramp_fall = 6.8e-11\n\
                    q_rise_b0 = -3.0e-15\nq_rise_b1 = -3.6e-15\nq_fall_b0 = 3.9e-15\nq_fall_b1 = 3.3e-15\n";
    let second = read_second(&log(&format!("{measures}point nand2_1\n")), "B", 1.8).unwrap();
    close(second.fresh.rise.delay_ns, 0.119, "fresh cell_rise");
    close(second.aged.fall.delay_ns, 0.083, "aged cell_fall");
    close(second.transition_fall_ns, 0.068, "fall transition");
    // rise takes B high (2.0 fF), fall takes B low (2.1667 fF)
    close(second.capacitance_pf, 0.5 * (3.6e-3 + 3.9e-3) / 1.8, "capacitance");
    let swapped = measures.replace("q_rise_b0 = -3.0e-15\nq_rise_b1 = -3.6e-15", "q_rise_b0 = -3.6e-15\nq_rise_b1 = -3.0e-15");
    close(read_second(&log(&format!("{swapped}point nand2_1\n")), "B", 1.8).unwrap().capacitance_pf, 0.5 * (3.6e-3 + 3.9e-3) / 1.8, "either order");
    for (text, what) in [
        (measures.to_string(), "no point"),
        (format!("{}point nand2_1\n", measures.replace("aged_rise = 1.24e-10\n", "")), "no aged_rise"),
        (format!("{}point nand2_1\n", measures.replace("aged_rise = 1.24e-10", "aged_rise = failed")), "failed aged_rise"),
        (format!("{}point nand2_1\n", measures.replace("ramp_fall = 6.8e-11", "ramp_fall = -6.8e-11")), "negative transition"),
        (format!("{measures}point nand2_1\n{measures}point nand2_1\n"), "two points"),
        (format!("{}point nand2_1\n", measures.replace("q_rise_b1 = -3.6e-15", "q_rise_b1 = 3.6e-15")), "rising charge of the wrong sign"),
        (format!("{}point nand2_1\n", measures.replace("q_fall_b0 = 3.9e-15\n", "")), "no q_fall_b0"),
    ] {
        assert!(read_second(&log(&text), "B", 1.8).is_err(), "{what} was read");
    }
}

fn typed_aged_rows(testbench: &str) -> Vec<scaledlib::checks::aged::DeviceRow> {
    let cell = full(SECOND_GATE);
    let hand = read_shift_table(&common::root(SHIFTS)).unwrap();
    let (kit_text, _) = kit();
    // the typed subcircuit alone, under the kit's name
    let start = testbench.find(&format!(".subckt {cell}_aged ")).expect("the testbench types the aged subcircuit");
    let end = start + testbench[start..].find(".ends").expect("the aged subcircuit ends") + ".ends".len();
    let typed = testbench[start..end].replace(&format!("{cell}_aged"), &cell);
    check_aged_subckt(&kit_text, &typed, &cell, hand.shifts(SECOND_VARIANT, &cell).unwrap()).unwrap()
}

#[test]
fn typed_aged_subcircuit_meets_the_hand_shifts() {
    let text = std::fs::read_to_string(testbench()).unwrap();
    let rows = typed_aged_rows(&text);
    assert_eq!(rows.len(), 4);
    assert!(rows.iter().all(|row| row.passed()), "{rows:?}");
    let doubled = typed_aged_rows(&text.replace("Vshift1 B_shifted B DC 36.45m", "Vshift1 B_shifted B DC 72.90m"));
    assert!(doubled.iter().any(|row| !row.passed()), "a doubled shift met the hand table");
}

#[test]
fn second_simulation_against_the_committed_results() {
    let study = StudyConfig::load(&common::root("config/nbti_gates.toml")).unwrap();
    let variant = study.variants.iter().find(|variant| variant.name == SECOND_VARIANT).unwrap();
    let base = base_corner(&variant.corner);
    let text = committed();
    let point_width = 6;

    // the file as committed, a copy whose load is doubled and one whose ramp is doubled
    let copies = [
        ("committed", text.clone()),
        ("doubled load", edited(&text, [SECOND_GATE, &base.name], point_width, |cells| cells[4] = format!("{:.3}", 2.0 * cells[4].parse::<f64>().unwrap()))),
        ("doubled ramp", edited(&text, [SECOND_GATE, &base.name], point_width, |cells| cells[5] = format!("{:.2}", 2.0 * cells[5].parse::<f64>().unwrap()))),
    ];
    let runs: Vec<(&str, String, SecondSimulation, Vec<Agreement>)> = std::thread::scope(|scope| {
        let handles: Vec<_> = copies
            .iter()
            .map(|(name, copy)| {
                let base = &base;
                scope.spawn(move || {
                    let results = Results::parse(copy).unwrap();
                    let point = results.point(SECOND_GATE, &base.name).unwrap();
                    let row = results.delay(SECOND_GATE, SECOND_VARIANT).unwrap();
                    assert_eq!((point.input.as_str(), row.input.as_str()), ("B", "B"), "the testbench times input B");
                    let dir = common::run_dir("nbti_gates_second", &name.replace(' ', "_"));
                    let second = second_simulation(&testbench(), &full(SECOND_GATE), base, point.ramp_ps * 1e-3, point.load_ff * 1e-3, &dir, "B")
                        .unwrap_or_else(|error| panic!("{name}: {error:#}"));
                    let agreements = second_agreements(point, row, &second);
                    (*name, results.run, second, agreements)
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap()).collect()
    });

    let (_, run, second, agreements) = &runs[0];
    println!("| figure | {run} | second simulation | error (%) |");
    for agreement in agreements {
        println!("| {} | {:.2} | {:.2} | {:.3} |", agreement.figure, agreement.printed, agreement.simulated, 100.0 * agreement.error());
    }
    let missed: Vec<_> = agreements.iter().filter(|agreement| !agreement.passed()).collect();
    assert!(missed.is_empty(), "{missed:?}");
    for (name, _, _, agreements) in &runs[1..] {
        assert!(agreements.iter().any(|agreement| !agreement.passed()), "the second simulation passed a copy with a {name}");
    }

    // copies with a doubled figure or swapped edges, against the committed file's simulation
    let width = 12;
    let doubled = |index: usize| move |cells: &mut Vec<String>| cells[index] = format!("{:.2}", 2.0 * cells[index].parse::<f64>().unwrap());
    for (what, copy) in [
        ("doubled fresh delay", edited(&text, [SECOND_GATE, SECOND_VARIANT], width, doubled(5))),
        ("doubled aged delay", edited(&text, [SECOND_GATE, SECOND_VARIANT], width, doubled(8))),
        ("doubled aged cell_rise", edited(&text, [SECOND_GATE, SECOND_VARIANT], width, doubled(6))),
        (
            "swapped edges",
            edited(&text, [SECOND_GATE, SECOND_VARIANT], width, |cells| {
                cells.swap(3, 4);
                cells.swap(6, 7);
                cells.swap(9, 10);
            }),
        ),
        (
            "doubled capacitance and load",
            edited(&text, [SECOND_GATE, &base.name], point_width, |cells| {
                cells[3] = format!("{:.3}", 2.0 * cells[3].parse::<f64>().unwrap());
                cells[4] = format!("{:.3}", 2.0 * cells[4].parse::<f64>().unwrap());
            }),
        ),
    ] {
        let results = Results::parse(&copy).unwrap();
        let point = results.point(SECOND_GATE, &base.name).unwrap();
        let row = results.delay(SECOND_GATE, SECOND_VARIANT).unwrap();
        assert!(increase_misses(row).is_empty() || what.starts_with("doubled"), "{what}: {:?}", increase_misses(row));
        assert!(second_agreements(point, row, second).iter().any(|agreement| !agreement.passed()), "a copy with {what} passed");
    }
}
