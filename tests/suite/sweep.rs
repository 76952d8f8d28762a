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

    // the 5 by 5 lattice and its fixed points in one process, then each point that splitting added once
    assert_eq!(result.transients, result.lattice_1.len() * result.lattice_2.len() + 4);
    assert_eq!(sweep::fill_deck(&case.sweep, &case.bench(&corner)).unwrap().transients(), 25 + 4);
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

    // every split round ran in folders of its own, each with one deck and log
    let splits: Vec<std::path::PathBuf> = std::fs::read_dir(&run_dir)
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.file_name().unwrap().to_string_lossy().starts_with(&format!("{}_split", case.sweep.name())))
        .collect();
    assert!(!splits.is_empty(), "this lattice bends");
    for folder in &splits {
        let log = std::fs::read_to_string(folder.join("sweep.log")).unwrap();
        assert!(log.matches("Initial Transient Solution").count() > 0);
    }

    // a heavier load is slower, and a slower input too
    let delay = &result.states[0].delay;
    let (middle_slew, last_load) = (result.lattice_1.iter().position(|s| *s == 0.255).unwrap(), result.lattice_2.len() - 1);
    assert!(delay[0][last_load] > delay[0][0]);
    assert!(delay[middle_slew][last_load] > delay[0][last_load]);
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

fn kinked(slew_ns: f64, load_pf: f64) -> f64 {
    0.02 + 0.1 * slew_ns + 2.0 * load_pf + 40.0 * slew_ns * (load_pf - 0.003).abs()
}

fn bent_result() -> sweep::SweepResult {
    // a kink in load at 0.003 pF that grows with slew, 4 ps off the chord of each neighbouring interval at 0.4 ns
    let lattice_1 = vec![0.01, 0.1, 0.2, 0.3, 0.4];
    let lattice_2 = vec![0.001, 0.002, 0.003, 0.004, 0.005];
    let delay: Vec<Vec<f64>> = lattice_1.iter().map(|s| lattice_2.iter().map(|c| kinked(*s, *c)).collect()).collect();
    let transition: Vec<Vec<f64>> = lattice_1.iter().map(|s| lattice_2.iter().map(|c| 0.03 + 0.2 * s + 5.0 * c).collect()).collect();
    sweep::SweepResult {
        related_pin: "A".into(),
        output: "Y".into(),
        timing_type: "combinational".into(),
        timing_sense: "negative_unate".into(),
        output_rises: false,
        grid_1: vec![0.01, 0.4],
        grid_2: vec![0.001, 0.005],
        lattice_1,
        lattice_2,
        fixed_1: vec![0.1, 0.3],
        fixed_2: vec![0.002, 0.004],
        load_offset_pf: 0.0,
        states: vec![sweep::StateResult {
            side: vec![("B".into(), false), ("C".into(), false)],
            delay,
            transition,
            fixed_delay: vec![vec![0.0; 2]; 2],
            fixed_transition: vec![vec![0.0; 2]; 2],
        }],
        deck: "first.sp".into(),
        deck_hash: "h0".into(),
        transients: 29,
    }
}

#[test]
fn lattice_is_split_where_it_bends_and_the_parts_fill_it() {
    let mut case = nor3_sweep("split-plan", true, vec![0.0005, 0.02]);
    case.sweep.devices = 1000;
    let result = bent_result();
    let plan = sweep::plan_refinement(&case.sweep, &result, 0).expect("a bend to split");

    // only the load intervals beside the kink, at every slew
    assert_eq!(plan.lattice_1, result.lattice_1);
    let want = [0.001, 0.002, 0.0025, 0.003, 0.0035, 0.004, 0.005];
    assert!(plan.lattice_2.len() == want.len() && plan.lattice_2.iter().zip(want).all(|(a, b)| (a - b).abs() < 1e-15), "{:?}", plan.lattice_2);
    assert_eq!(plan.points.len(), 10);
    assert!(plan.points.iter().all(|p| p.state == 0 && (p.load_pf - 0.0025).abs().min((p.load_pf - 0.0035).abs()) < 1e-15));
    assert_eq!(plan.parts, vec![0..3, 3..6, 6..9, 9..10], "three points of 1000 devices to a process");

    // each new point from its part, every old one kept
    let parts: Vec<sweep::RefinedPart> = plan
        .parts
        .iter()
        .enumerate()
        .map(|(k, range)| sweep::RefinedPart {
            deck: format!("split{k}.sp"),
            deck_hash: format!("h{}", k + 1),
            measures: range.clone().map(|n| sweep::Measure { delay_ns: 1.0 + n as f64, transition_ns: 2.0 + n as f64 }).collect(),
        })
        .collect();
    let refined = sweep::apply_refinement(result.clone(), &plan, parts.clone()).unwrap();
    assert_eq!(refined.transients, 39);
    assert_eq!(refined.deck, "first.sp, split0.sp, split1.sp, split2.sp, split3.sp");
    assert_eq!(refined.deck_hash, "h0,h1,h2,h3,h4");
    let state = &refined.states[0];
    assert_eq!(state.delay[4][0], result.states[0].delay[4][0]);
    assert_eq!(state.delay[4][6], result.states[0].delay[4][4]);
    assert_eq!(state.transition[2][3], result.states[0].transition[2][2]);
    let at = |slew: f64, load: f64| plan.points.iter().position(|p| p.slew_ns == slew && p.load_pf == load).unwrap() as f64;
    assert_eq!(state.delay[3][2], 1.0 + at(0.3, plan.lattice_2[2]));
    assert_eq!(state.transition[0][4], 2.0 + at(0.01, plan.lattice_2[4]));
    assert_eq!(state.fixed_delay, result.states[0].fixed_delay);

    // a lattice on which the surface is a plane is never split
    assert!(sweep::plan_refinement(&case.sweep, &plane(&plan), 1).is_none());

    // a part lost or short is refused
    assert!(sweep::apply_refinement(result.clone(), &plan, parts[..3].to_vec()).is_err());
    let mut short = parts.clone();
    short[3].measures.clear();
    assert!(sweep::apply_refinement(result, &plan, short).is_err());
}

/// A plane on the split lattice.
fn plane(plan: &sweep::Refinement) -> sweep::SweepResult {
    let mut result = bent_result();
    result.states[0].delay = plan.lattice_1.iter().map(|s| plan.lattice_2.iter().map(|c| 0.02 + 0.1 * s + 2.0 * c).collect()).collect();
    result.states[0].transition = plan.lattice_1.iter().map(|s| plan.lattice_2.iter().map(|c| 0.03 + 0.2 * s + 5.0 * c).collect()).collect();
    result.lattice_1 = plan.lattice_1.clone();
    result.lattice_2 = plan.lattice_2.clone();
    result
}
