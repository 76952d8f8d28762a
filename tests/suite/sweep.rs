use scaledlib::cell::{CellModel, read_subckt};
use scaledlib::characterise::{sweep, write_kit_subckt};
use scaledlib::config::Corner;
use scaledlib::liberty::Conventions;
use std::path::{Path, PathBuf};

use crate::common;

use crate::common::{root, tt};

fn scratch(name: &str) -> PathBuf {
    let dir = common::run_dir("sweep", name);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

struct Case {
    model: CellModel,
    sweep: sweep::Sweep,
    file: PathBuf,
    conventions: Conventions,
}

impl Case {
    fn bench<'a>(&'a self, corner: &'a Corner) -> sweep::Bench<'a> {
        sweep::Bench { corner, conventions: &self.conventions, subckt: &self.file, ports: &self.model.subckt.ports }
    }
}

fn nor3_sweep(name: &str, input_rises: bool, grid_2: Vec<f64>) -> Case {
    let corner = tt();
    let kit = scaledlib::liberty::parse_file(&corner.kit_liberty().unwrap()).unwrap();
    let conventions = scaledlib::liberty::conventions(&kit).unwrap();
    let dir = scratch(name);
    let file = write_kit_subckt("sky130_fd_sc_hd__nor3_1", &dir).unwrap();
    let model = CellModel::from_subckt(read_subckt(&std::fs::read_to_string(&file).unwrap(), "sky130_fd_sc_hd__nor3_1").unwrap()).unwrap();
    let plan = sweep::plan(&model, &kit).unwrap();
    let mut chosen = plan.into_iter().find(|s| s.related_pin == "A" && s.input_rises == input_rises).unwrap();
    chosen.grid_1 = vec![0.01, 0.5];
    chosen.grid_2 = grid_2;
    Case { model, sweep: chosen, file, conventions }
}

fn header_conventions() -> Conventions {
    let path = root("tests/cases/liberty/header.lib");
    scaledlib::liberty::conventions(&scaledlib::liberty::parse_file(&path).unwrap()).unwrap()
}

/// The VAL of every TRIG and TARG of a deck's `.measure NAME` line.
fn measure_levels(deck: &str, name: &str) -> Vec<f64> {
    let line = deck.lines().find(|l| l.starts_with(&format!(".measure tran {name} "))).unwrap_or_else(|| panic!("no measure {name}"));
    line.split_whitespace().filter_map(|w| w.strip_prefix("VAL=")).map(|v| v.parse().unwrap()).collect()
}

#[test]
fn deck_thresholds_are_vdd_times_the_library_percentages() {
    // header.lib: input 51 rise / 50 fall, output 50 rise / 49 fall, slew 21-79 rise / 20-80 fall
    let mut case = nor3_sweep("deck-thresholds", true, vec![0.0005, 0.02]);
    case.conventions = header_conventions();
    let corner = tt();

    assert!(!case.sweep.output_rises);
    let deck = sweep::fill_deck(&case.sweep, &case.bench(&corner)).unwrap();
    let close = |got: Vec<f64>, want: [f64; 2]| got.iter().zip(want).all(|(g, w)| (g - w).abs() < 1e-9) && got.len() == 2;
    assert!(close(measure_levels(&deck.text, "delay"), [1.8 * 0.51, 1.8 * 0.49]), "{}", deck.text);
    assert!(close(measure_levels(&deck.text, "transition"), [1.8 * 0.80, 1.8 * 0.20]));

    let mut rising = nor3_sweep("deck-thresholds-rise", false, vec![0.0005, 0.02]);
    rising.conventions = header_conventions();
    assert!(rising.sweep.output_rises);
    let deck = sweep::fill_deck(&rising.sweep, &rising.bench(&corner)).unwrap();
    assert!(close(measure_levels(&deck.text, "delay"), [1.8 * 0.50, 1.8 * 0.50]));
    assert!(close(measure_levels(&deck.text, "transition"), [1.8 * 0.21, 1.8 * 0.79]));
}

#[test]
fn deck_ramp_spans_the_slew_over_the_input_edge_thresholds() {
    // a rising input of slew 0.5 ns between 21% and 79% ramps 0 to 100% in 0.5 / 0.58 ns
    let mut case = nor3_sweep("deck-ramp", true, vec![0.0005, 0.02]);
    case.conventions = header_conventions();
    let deck = sweep::fill_deck(&case.sweep, &case.bench(&tt())).unwrap();
    let first = deck.text.lines().find(|l| l.starts_with("alter @VA[pwl]")).unwrap();
    let times: Vec<f64> = first.split_whitespace().filter_map(|w| w.parse::<f64>().ok()).collect();
    let (start, end) = (times[2], times[4]);
    assert_eq!(start, 1e-10, "{first}");
    assert!((end - start - 0.01e-9 / 0.58).abs() < 1e-16, "{first}");
}

#[test]
fn three_state_loads_start_at_half_a_femtofarad_above_a_large_own_capacitance() {
    // own capacitance 12.73 fF above the kit's first index of 10.25 fF
    let kit = [0.01025, 0.0125, 0.0203, 0.0434];
    let own = 0.01273;
    let index = sweep::three_state_index(&kit, own);
    let external: Vec<f64> = index.iter().map(|c| c - own).collect();
    let want = [0.0005, 0.00275, 0.01055, 0.03365];
    for (got, want) in external.iter().zip(want) {
        assert!((got - want).abs() < 1e-12, "{external:?}");
    }
    assert!((index[0] - 0.01323).abs() < 1e-12);

    let mut case = nor3_sweep("three-state-loads", true, kit.to_vec());
    case.sweep = case.sweep.with_own_capacitance(own);
    let deck = sweep::fill_deck(&case.sweep, &case.bench(&tt())).unwrap();
    let loads: Vec<f64> = deck
        .text
        .lines()
        .filter_map(|l| l.strip_prefix("alter CLOAD = "))
        .map(|v| v.trim().parse().unwrap())
        .collect();
    assert!(loads.iter().all(|c| *c > 0.0), "every capacitor is positive");
    let smallest = loads.iter().cloned().fold(f64::INFINITY, f64::min);
    assert!((smallest - 0.5e-15).abs() < 1e-21, "{smallest}");
}

#[test]
fn printed_points_must_match_the_deck() {
    let case = nor3_sweep("read-points", true, vec![0.0005, 0.02]);
    let deck = sweep::fill_deck(&case.sweep, &case.bench(&tt())).unwrap();
    let markers: Vec<String> = deck.text.lines().filter_map(|l| l.strip_prefix("echo point ")).map(str::to_string).collect();
    let good: Vec<(String, Vec<f64>)> = markers.iter().map(|m| (m.clone(), vec![2e-11, 3e-11])).collect();
    let path = Path::new("sweep.sp");
    let states = sweep::read_points(&case.sweep, &deck, &good, path).unwrap();
    assert!((states[0].delay[0][0] - 0.02).abs() < 1e-12, "seconds read as ns");
    assert!((states[0].fixed_transition[1][1] - 0.03).abs() < 1e-12);

    assert!(sweep::read_points(&case.sweep, &deck, &good[1..], path).is_err(), "a missing point");
    let mut swapped = good.clone();
    swapped.swap(0, 1);
    assert!(sweep::read_points(&case.sweep, &deck, &swapped, path).is_err(), "points out of order");
    let mut garbled = good.clone();
    garbled[3].1 = vec![2e-11];
    assert!(sweep::read_points(&case.sweep, &deck, &garbled, path).is_err(), "a measure missing");
    let mut negative = good.clone();
    negative[3].1 = vec![2e-11, -1e-12];
    assert!(sweep::read_points(&case.sweep, &deck, &negative, path).is_err(), "a negative transition");
}

#[test]
fn one_process_per_sweep_with_every_point() {
    let mut case = nor3_sweep("sweep-every-point", true, vec![0.0005, 0.02]);
    case.sweep.load_offset_pf = 0.0002;
    let corner = tt();
    let run_dir = case.file.parent().unwrap().join("runs");
    let result = sweep::run_sweep(&case.sweep, &case.bench(&corner), &run_dir).unwrap();

    assert_eq!(result.transients, 25 + 4);
    assert_eq!(result.states.len(), 1);
    assert_eq!(result.states[0].side, vec![("B".to_string(), false), ("C".to_string(), false)]);
    let folder = run_dir.join(case.sweep.name());
    let decks = std::fs::read_dir(&folder).unwrap().filter(|e| e.as_ref().unwrap().path().extension().is_some_and(|x| x == "sp")).count();
    let logs = std::fs::read_dir(&folder).unwrap().filter(|e| e.as_ref().unwrap().path().extension().is_some_and(|x| x == "log")).count();
    assert_eq!((decks, logs), (2, 1), "the deck and the cell's subcircuit, and one log");
    assert_eq!(std::fs::read_to_string(folder.join(".spiceinit")).unwrap().lines().next(), Some("set num_threads=1"));
    let log = std::fs::read_to_string(folder.join("sweep.log")).unwrap();
    assert_eq!(log.matches("Initial Transient Solution").count(), 29);

    // the load index includes the output's own capacitance, so the capacitor is the rest
    let deck = std::fs::read_to_string(folder.join("sweep.sp")).unwrap();
    assert!(deck.contains("alter CLOAD = 3.000000e-16"), "smallest load 0.5 fF less 0.2 fF");

    // a heavier load is slower, and a slower input too
    let delay = &result.states[0].delay;
    assert!(delay[0][2] > delay[0][0]);
    assert!(delay[2][2] > delay[0][2]);
    assert!(result.states[0].transition.iter().flatten().all(|t| *t > 0.0));

    // a second run with nothing changed is reused from its stored result
    let again = sweep::run_sweep(&case.sweep, &case.bench(&corner), &run_dir).unwrap();
    assert_eq!(again, result);
}

#[test]
fn output_that_never_switches_fails_the_sweep() {
    let case = nor3_sweep("sweep-never-switches", true, vec![0.0005, 0.001]);
    std::fs::write(&case.file, ".subckt sky130_fd_sc_hd__nor3_1 A B C VGND VNB VPB VPWR Y\nR1 Y VPWR 1k\n.ends\n").unwrap();
    let corner = tt();
    let run_dir = case.file.parent().unwrap().join("runs");
    let error = sweep::run_sweep(&case.sweep, &case.bench(&corner), &run_dir).unwrap_err();
    let text = format!("{error:#}");
    assert!(text.contains("sweep.sp"), "the error names the deck: {text}");
}

#[test]
fn own_capacitance_above_the_smallest_load_is_refused() {
    let mut case = nor3_sweep("sweep-offset", true, vec![0.0005, 0.001]);
    let corner = tt();
    case.sweep.load_offset_pf = 0.0005;
    assert!(sweep::fill_deck(&case.sweep, &case.bench(&corner)).is_err());
    case.sweep.load_offset_pf = -0.0001;
    assert!(sweep::fill_deck(&case.sweep, &case.bench(&corner)).is_err());
}

#[test]
fn ebufn_8_testbench_has_a_bench_per_table_and_the_kit_ports() {
    use scaledlib::checks::threestate::{Edge, read_testbench};
    let text = std::fs::read_to_string(root("tests/cases/threestate/sky130_fd_sc_hd__ebufn_8.sp")).unwrap();
    let testbench = read_testbench(&text).unwrap();
    let kit = scaledlib::cell::read_kit_subckt("sky130_fd_sc_hd__ebufn_8").unwrap();
    assert_eq!(testbench.ports.as_ref(), Some(&kit.ports));

    // a buffer: A and Z move together, and TE_B falling enables
    let benches: Vec<(&str, &str, Edge, Edge)> = testbench
        .benches
        .iter()
        .map(|b| (b.related_pin.as_str(), b.timing_type.as_str(), b.input_edge, b.output_edge))
        .collect();
    assert_eq!(
        benches,
        [
            ("A", "combinational", Edge::Rise, Edge::Rise),
            ("A", "combinational", Edge::Fall, Edge::Fall),
            ("TE_B", "three_state_enable", Edge::Fall, Edge::Rise),
            ("TE_B", "three_state_enable", Edge::Fall, Edge::Fall),
        ]
    );

    // the enabled level of A sets the edge of Z
    let instance = |bench: &str| text.lines().find(|l| l.starts_with(&format!("x{bench} "))).unwrap().split_whitespace().nth(1).unwrap();
    assert_eq!(instance("enable_z_rise"), "high");
    assert_eq!(instance("enable_z_fall"), "low");
    let enable = |bench: &str| text.lines().find(|l| l.starts_with(&format!("x{bench} "))).unwrap().split_whitespace().nth(2).unwrap();
    assert_eq!((enable("a_rise_z_rise"), enable("a_fall_z_fall")), ("low", "low"));
}
