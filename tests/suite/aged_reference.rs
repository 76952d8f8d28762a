use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use scaledlib::cell::{CellModel, read_kit_subckt};
use scaledlib::characterise::sweep::{self, StateResult, SweepResult};
use scaledlib::characterise::{CellResult, grid};
use scaledlib::checks::aged_reference::{AgedReferenceReport, Row, Source, aged_reference, judge, plan, rows};
use scaledlib::checks::threestate::{Edge, EdgeThresholds, Measured, Stimulus, Thresholds, measure, read_testbench};
use scaledlib::config::{Corner, kit_spice, model_library};

use crate::common;

use crate::common::{root, ss, ss_aged};

const CELL: &str = "sky130_fd_sc_hd__einvn_1";
const AGED: &str = "ss_100C_1v60_nbti10y_sp50";

fn run_dir(name: &str) -> PathBuf {
    common::run_dir("aged_reference", name)
}

fn testbench() -> PathBuf {
    root("tests/cases/threestate/sky130_fd_sc_hd__einvn_1.sp")
}

fn reference() -> PathBuf {
    root(&format!("tests/cases/aged/{AGED}/{CELL}.sp"))
}

fn error_of<T>(outcome: anyhow::Result<T>) -> String {
    match outcome {
        Ok(_) => panic!("accepted"),
        Err(error) => format!("{error:#}"),
    }
}

// judging

fn row(source: Source, table: &str, reference_ns: f64, compared_ns: f64) -> Row {
    Row {
        source,
        arc: "A to Z".into(),
        timing_type: "combinational".into(),
        table: table.into(),
        slew_ns: 1.2345,
        index_pf: 0.012345,
        reference_ns,
        compared_ns,
    }
}

fn report(rows: Vec<Row>) -> AgedReferenceReport {
    judge(AGED, CELL, rows)
}

#[test]
fn just_past_half_a_percent_fails() {
    for (compared, passes) in [(0.20098, true), (0.20102, false), (0.19902, true), (0.19898, false)] {
        let outcome = report(vec![row(Source::Written, "cell_rise", 0.2, compared), row(Source::Sweep, "cell_rise", 0.2, 0.2)]);
        assert_eq!(outcome.passed(), passes, "{}", outcome.table());
        assert_eq!(outcome.misses().len(), usize::from(!passes));
    }
}

#[test]
fn worst_in_both_orders() {
    let small = row(Source::Sweep, "cell_fall", 0.4, 0.4012);
    let large = row(Source::Sweep, "cell_fall", 0.1, 0.09968);
    for rows in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
        let outcome = report(rows);
        assert!((outcome.worst()[0].error_pct() + 0.32).abs() < 1e-9);
        assert!(outcome.passed());
    }

    let missed = Row { slew_ns: 0.5, index_pf: 0.004, ..row(Source::Sweep, "cell_fall", 0.5, 0.503) };
    for rows in [vec![small.clone(), missed.clone()], vec![missed.clone(), small.clone()]] {
        let outcome = report(rows);
        assert_eq!(
            outcome.misses(),
            ["miss: sky130_fd_sc_hd__einvn_1 A to Z cell_fall, sweep against the reference subcircuit, worst +0.60% at 0.5000 ns, 0.004000 pF (bound 0.5%)"]
        );
    }
}

#[test]
fn one_miss_line_per_source_and_table() {
    let outcome = report(vec![
        row(Source::Sweep, "cell_fall", 0.2, 0.2),
        row(Source::Written, "cell_fall", 0.2, 0.14338),
        row(Source::Written, "cell_fall", 0.2, 0.19),
        row(Source::Written, "fall_transition", 0.1, 0.1),
        row(Source::Written, "cell_rise", 0.2, 0.21),
    ]);
    assert_eq!(
        outcome.misses(),
        [
            "miss: sky130_fd_sc_hd__einvn_1 A to Z cell_fall, netlist writer against the reference subcircuit, worst -28.31% at 1.2345 ns, 0.012345 pF (bound 0.5%)",
            "miss: sky130_fd_sc_hd__einvn_1 A to Z cell_rise, netlist writer against the reference subcircuit, worst +5.00% at 1.2345 ns, 0.012345 pF (bound 0.5%)",
        ]
    );
    assert!(!outcome.passed());
}

#[test]
fn no_rows_or_a_nan_fails() {
    assert!(!report(Vec::new()).passed());
    for rows in [
        vec![row(Source::Sweep, "cell_rise", 0.2, 0.2), row(Source::Sweep, "cell_rise", 0.2, f64::NAN)],
        vec![row(Source::Sweep, "cell_rise", f64::NAN, 0.2), row(Source::Sweep, "cell_rise", 0.2, 0.203)],
    ] {
        let outcome = report(rows);
        assert!(!outcome.passed());
        assert_eq!(outcome.misses().len(), 1);
        assert!(outcome.misses()[0].contains("worst NaN%"), "{:?}", outcome.misses());
    }
}

// planning

fn state(side: &[(&str, bool)], fixed_delay: [[f64; 2]; 2], fixed_transition: [[f64; 2]; 2]) -> StateResult {
    StateResult {
        side: side.iter().map(|(pin, high)| (pin.to_string(), *high)).collect(),
        delay: Vec::new(),
        transition: Vec::new(),
        fixed_delay: fixed_delay.iter().map(|row| row.to_vec()).collect(),
        fixed_transition: fixed_transition.iter().map(|row| row.to_vec()).collect(),
    }
}

fn sweep_result(related_pin: &str, timing_type: &str, output_rises: bool, side: &[(&str, bool)]) -> SweepResult {
    // a different value at every fixed point, delay and transition apart
    let base = if output_rises { 1.0 } else { 2.0 } + if related_pin == "A" { 0.0 } else { 10.0 };
    SweepResult {
        related_pin: related_pin.into(),
        output: "Z".into(),
        timing_type: timing_type.into(),
        timing_sense: "negative_unate".into(),
        output_rises,
        grid_1: vec![0.01, 0.2, 1.5],
        grid_2: vec![0.0021, 0.01, 0.05],
        lattice_1: Vec::new(),
        lattice_2: Vec::new(),
        fixed_1: vec![0.07, 0.63],
        fixed_2: vec![0.0047, 0.0233],
        load_offset_pf: 0.0016,
        states: vec![state(side, [[base, base + 0.1], [base + 0.2, base + 0.3]], [[base + 0.01, base + 0.11], [base + 0.21, base + 0.31]])],
        deck: String::new(),
        deck_hash: String::new(),
        transients: 0,
    }
}

fn einvn_1_result(corner: &str) -> CellResult {
    CellResult {
        cell: CELL.into(),
        corner: corner.into(),
        generator: "scaledlib test".into(),
        ngspice: String::new(),
        run: "test".into(),
        function: "(!A)".into(),
        three_state: Some("(TE_B)".into()),
        inputs: vec!["A".into(), "TE_B".into()],
        output: "Z".into(),
        sweeps: vec![
            sweep_result("A", "combinational", true, &[("TE_B", false)]),
            sweep_result("A", "combinational", false, &[("TE_B", false)]),
            sweep_result("TE_B", "three_state_enable", true, &[("A", false)]),
            sweep_result("TE_B", "three_state_enable", false, &[("A", true)]),
        ],
        capacitance: Vec::new(),
        disable: Vec::new(),
        ageing: None,
    }
}

fn einvn_1_testbench() -> scaledlib::checks::threestate::Testbench {
    read_testbench(&std::fs::read_to_string(testbench()).unwrap()).unwrap()
}

#[test]
fn plan_places_every_fixed_point() {
    let bench = einvn_1_testbench();
    let points = plan(&einvn_1_result(AGED), &bench).unwrap();
    assert_eq!(points.len(), 16);
    let names: Vec<&str> = points.iter().step_by(4).map(|point| bench.benches[point.stimulus.bench].name.as_str()).collect();
    assert_eq!(names, ["a_fall_z_rise", "a_rise_z_fall", "enable_z_rise", "enable_z_fall"]);

    // fixed_delay[i][j] belongs to slew fixed_1[i] and index fixed_2[j]
    let point = &points[1];
    assert_eq!((point.slew_ns, point.index_pf), (0.07, 0.0233));
    assert_eq!((point.delay_ns, point.transition_ns), (1.1, 1.11));
    // 5 ns plus 3 times 2.21 ns expected is longer than 5 ns plus 80 ns/pF of 21.7 fF, so the load rule stands
    assert_eq!(point.stimulus, Stimulus::loaded(0, 0.07, 0.0233 - 0.0016));
    let point = &points[14];
    assert_eq!((point.slew_ns, point.index_pf), (0.63, 0.0047));
    assert_eq!((point.delay_ns, point.transition_ns), (12.2, 12.21));
    assert_eq!(point.edge, Edge::Fall);
    assert_eq!(point.tables(), ["cell_fall", "fall_transition"]);
}

#[test]
fn rows_take_each_source_and_table_apart() {
    let points = plan(&einvn_1_result(AGED), &einvn_1_testbench()).unwrap();
    let measured = |offset: f64| -> Vec<Measured> {
        (0..points.len()).map(|k| Measured { delay_ns: offset + k as f64, transition_ns: offset + 0.5 + k as f64 }).collect()
    };
    let all = rows(&points, &measured(100.0), &measured(200.0)).unwrap();
    assert_eq!(all.len(), 64);

    // the second sweep (A to Z fall), its transition table, second point
    let sweep_row = &all[8 + 4 + 1];
    assert_eq!((sweep_row.source, sweep_row.table.as_str(), sweep_row.arc.as_str()), (Source::Sweep, "fall_transition", "A to Z"));
    assert_eq!((sweep_row.reference_ns, sweep_row.compared_ns), (105.5, 2.11));
    let written_row = &all[32 + 8 + 1];
    assert_eq!((written_row.source, written_row.table.as_str()), (Source::Written, "cell_fall"));
    assert_eq!((written_row.reference_ns, written_row.compared_ns), (105.0, 205.0));

    // a run short of a point
    let short = measured(0.0)[1..].to_vec();
    assert!(rows(&points, &short, &measured(0.0)).is_err());
    assert!(rows(&points, &measured(0.0), &short).is_err());
}

#[test]
fn plan_needs_one_state_and_one_bench_per_sweep() {
    let bench = einvn_1_testbench();
    let error = |result: CellResult| error_of(plan(&result, &bench));

    let mut two_states = einvn_1_result(AGED);
    let extra = two_states.sweeps[2].states[0].clone();
    two_states.sweeps[2].states.push(extra);
    assert!(error(two_states).contains("2 side states"));

    let mut no_state = einvn_1_result(AGED);
    no_state.sweeps[0].states.clear();
    assert!(error(no_state).contains("0 side states"));

    let mut disable = einvn_1_result(AGED);
    disable.sweeps[3].timing_type = "three_state_disable".into();
    assert!(error(disable).contains("0 benches"));

    let mut other_output = einvn_1_result(AGED);
    other_output.sweeps[0].output = "Y".into();
    assert!(error(other_output).contains("0 benches"));

    let mut twice = einvn_1_result(AGED);
    let copy = twice.sweeps[1].clone();
    twice.sweeps.push(copy);
    assert!(error(twice).contains("two sweeps for bench a_rise_z_fall"));

    let mut missing = einvn_1_result(AGED);
    missing.sweeps.remove(2);
    assert!(error(missing).contains("no sweep for bench enable_z_rise"));

    let mut empty = einvn_1_result(AGED);
    empty.sweeps.clear();
    assert!(error(empty).contains("no sweep"));

    let mut low = einvn_1_result(AGED);
    low.sweeps[0].load_offset_pf = 0.0047;
    assert!(error(low).contains("not above its load offset"));

    // a NaN offset is also caught by the fixed index rule below, so the message must name the offset
    for offset in [-0.001, f64::NAN] {
        let mut negative = einvn_1_result(AGED);
        negative.sweeps[2].load_offset_pf = offset;
        let message = error(negative);
        assert!(message.contains(&format!("TE_B to Z three_state_enable rise has load offset {offset} pF")), "{message}");
    }

    let mut short = einvn_1_result(AGED);
    short.sweeps[1].states[0].fixed_transition[1].pop();
    assert!(error(short).contains("two by two"));

    let mut one_slew = einvn_1_result(AGED);
    one_slew.sweeps[1].fixed_1.pop();
    assert!(error(one_slew).contains("two by two"));
}

// the whole check, up to the runs

fn refused(corner: &Corner, result: &CellResult, testbench: &Path, reference: &Path, written: &Path, name: &str) -> String {
    error_of(aged_reference(corner, CELL, result, testbench, reference, written, &run_dir(name)))
}

#[test]
fn another_corner_or_cell_fails() {
    let (bench, aged) = (testbench(), reference());
    let message = refused(&ss_aged(), &einvn_1_result("ss_100C_1v60"), &bench, &aged, &aged, "other_corner");
    assert!(message.contains("not sky130_fd_sc_hd__einvn_1 at ss_100C_1v60_nbti10y_sp50"), "{message}");

    let mut other_cell = einvn_1_result(AGED);
    other_cell.cell = "sky130_fd_sc_hd__nor3_1".into();
    let message = refused(&ss_aged(), &other_cell, &bench, &aged, &aged, "other_cell");
    assert!(message.contains("the results hold sky130_fd_sc_hd__nor3_1"), "{message}");

    let message = refused(&ss(), &einvn_1_result("ss_100C_1v60"), &bench, &aged, &aged, "fresh_corner");
    assert!(message.contains("is fresh"), "{message}");
}

#[test]
fn missing_or_garbled_netlists_fail() {
    let dir = run_dir("netlists");
    std::fs::create_dir_all(&dir).unwrap();
    let text = std::fs::read_to_string(reference()).unwrap();
    let garbled = [
        ("no_ends.sp", text.replace(".ends", "")),
        ("no_cell.sp", text.replace(".subckt sky130_fd_sc_hd__einvn_1 ", ".subckt sky130_fd_sc_hd__einvp_2 ")),
        ("half.sp", text[..text.find(".subckt").unwrap() + 20].to_string()),
        ("empty.sp", String::new()),
    ];
    let result = einvn_1_result(AGED);
    let (bench, aged) = (testbench(), reference());
    for (name, text) in &garbled {
        let path = dir.join(name);
        std::fs::write(&path, text).unwrap();
        for (reference, written) in [(&path, &aged), (&aged, &path)] {
            let message = refused(&ss_aged(), &result, &bench, reference, written, "garbled");
            assert!(message.contains(name), "{name}: {message}");
        }
    }

    let missing = dir.join("missing.sp");
    for (reference, written) in [(&missing, &aged), (&aged, &missing)] {
        let message = refused(&ss_aged(), &result, &bench, reference, written, "missing");
        assert!(message.contains("cannot read netlist"), "{message}");
    }
    let message = refused(&ss_aged(), &result, &missing, &aged, &aged, "missing_testbench");
    assert!(message.contains("cannot read testbench"), "{message}");
}

#[test]
fn netlist_with_other_ports_fails() {
    let dir = run_dir("ports");
    std::fs::create_dir_all(&dir).unwrap();
    let text = std::fs::read_to_string(reference()).unwrap();
    let swapped = dir.join("swapped.sp");
    std::fs::write(&swapped, text.replace("einvn_1 A TE_B VGND VNB VPB VPWR Z", "einvn_1 A TE_B VGND VNB VPWR VPB Z")).unwrap();
    let result = einvn_1_result(AGED);
    let (bench, aged) = (testbench(), reference());
    for (reference, written) in [(&swapped, &aged), (&aged, &swapped)] {
        let message = refused(&ss_aged(), &result, &bench, reference, written, "ports_run");
        assert!(message.contains("is written for ports A TE_B VGND VNB VPB VPWR Z"), "{message}");
    }
}

// with ngspice

/// einvn_1 at the aged ss corner on the kit's ss grids, with an own capacitance of 1.6 fF, and
/// fixed values from one run of the hand-written aged subcircuit that shares no code with the check.
fn measured_result() -> CellResult {
    let corner = ss_aged();
    let kit = scaledlib::liberty::parse_file(&corner.kit_liberty().unwrap()).unwrap();
    let model = CellModel::from_subckt(read_kit_subckt(CELL).unwrap()).unwrap();
    let own_pf = 0.0016;
    let bench = einvn_1_testbench();

    let mut sweeps = Vec::new();
    let mut stimuli = Vec::new();
    for planned in sweep::plan(&model, &kit).unwrap() {
        let planned = planned.with_own_capacitance(own_pf);
        let [side] = planned.states.as_slice() else { panic!("{} has {} side states", planned.name(), planned.states.len()) };
        let edge = if planned.output_rises { Edge::Rise } else { Edge::Fall };
        let timing_type = planned.timing_type.liberty_name();
        let bench_index = bench
            .benches
            .iter()
            .position(|bench| bench.related_pin == planned.related_pin && bench.timing_type == timing_type && bench.output_edge == edge)
            .unwrap();
        let fixed_1 = grid::fixed_points(&planned.grid_1).to_vec();
        let fixed_2 = grid::fixed_points(&planned.grid_2).to_vec();
        for slew_ns in &fixed_1 {
            for index_pf in &fixed_2 {
                stimuli.push(Stimulus::loaded(bench_index, *slew_ns, index_pf - own_pf));
            }
        }
        sweeps.push(SweepResult {
            related_pin: planned.related_pin.clone(),
            output: planned.output.clone(),
            timing_type: timing_type.to_string(),
            timing_sense: planned.timing_sense.liberty_name().to_string(),
            output_rises: planned.output_rises,
            grid_1: planned.grid_1.clone(),
            grid_2: planned.grid_2.clone(),
            lattice_1: Vec::new(),
            lattice_2: Vec::new(),
            fixed_1,
            fixed_2,
            load_offset_pf: own_pf,
            states: vec![state(&side.iter().map(|(pin, high)| (pin.as_str(), *high)).collect::<Vec<_>>(), [[f64::NAN; 2]; 2], [[f64::NAN; 2]; 2])],
            deck: String::new(),
            deck_hash: String::new(),
            transients: 0,
        });
    }
    assert_eq!(sweeps.len(), 4);

    let dir = run_dir("reference_run");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(reference(), dir.join("aged.sp")).unwrap();
    let setup = format!(".lib \"{}\" ss\n.include \"aged.sp\"\n", model_library().unwrap().display());
    let edge = EdgeThresholds { input_pct: 50.0, output_pct: 50.0, slew_lower_pct: 20.0, slew_upper_pct: 80.0 };
    let thresholds = Thresholds { rise: edge.clone(), fall: edge };
    let measured = measure(&corner, &thresholds, &setup, &bench, &stimuli, &dir, "reference").unwrap();
    for (sweep, values) in sweeps.iter_mut().zip(measured.chunks(4)) {
        for (k, value) in values.iter().enumerate() {
            sweep.states[0].fixed_delay[k / 2][k % 2] = value.delay_ns;
            sweep.states[0].fixed_transition[k / 2][k % 2] = value.transition_ns;
        }
    }
    CellResult { sweeps, ..einvn_1_result(AGED) }
}

fn scaled(result: &CellResult, factor: f64) -> CellResult {
    let mut result = result.clone();
    for state in result.sweeps.iter_mut().flat_map(|sweep| sweep.states.iter_mut()) {
        for value in state.fixed_delay.iter_mut().chain(state.fixed_transition.iter_mut()).flatten() {
            *value *= factor;
        }
    }
    result
}

/// The run of the hand-written subcircuit, shared by the two tests below.
fn measured() -> &'static CellResult {
    static MEASURED: OnceLock<CellResult> = OnceLock::new();
    MEASURED.get_or_init(measured_result)
}

#[test]
fn einvn_1_at_the_aged_ss_corner_within_the_bound() {
    let (bench, aged) = (testbench(), reference());

    // the hand-written subcircuit as the netlist writer's, and the sweep's values 0.4% high
    let report = aged_reference(&ss_aged(), CELL, &scaled(measured(), 1.004), &bench, &aged, &aged, &run_dir("inside")).unwrap();
    println!("{}", report.table());
    assert_eq!(report.rows.len(), 64);
    for row in &report.rows {
        match row.source {
            Source::Written => assert_eq!(row.error_pct(), 0.0, "{row:?}"),
            Source::Sweep => assert!((row.error_pct() - 0.4).abs() < 0.01, "{row:?}"),
        }
    }
    assert!(report.passed() && report.misses().is_empty());
}

#[test]
fn einvn_1_at_the_aged_ss_corner_against_the_fresh_subcircuit() {
    let (bench, aged) = (testbench(), reference());

    // the kit's fresh subcircuit as the netlist writer's, and the sweep's values 0.6% high
    let report = aged_reference(&ss_aged(), CELL, &scaled(measured(), 1.006), &bench, &aged, &kit_spice().unwrap(), &run_dir("fresh")).unwrap();
    println!("{}", report.table());
    let misses = report.misses();
    for miss in &misses {
        println!("{miss}");
    }
    assert!(!report.passed());
    assert_eq!(misses.iter().filter(|miss| miss.contains(", sweep against")).count(), 8, "{misses:#?}");
    let rise = misses
        .iter()
        .find(|miss| miss.starts_with("miss: sky130_fd_sc_hd__einvn_1 A to Z cell_rise, netlist writer against the reference subcircuit, worst "))
        .expect("A to Z cell_rise of the fresh subcircuit passed");
    assert!(rise.contains("worst -"), "the fresh rise is not faster: {rise}");
}
