use scaledlib::cell::{CellModel, TimingType, read_subckt};
use scaledlib::characterise::sweep::{self, Part, Rows, StateResult, SweepResult};
use scaledlib::characterise::write_kit_subckt;

use crate::common;

use crate::common::{ss, tt};

fn rows(first: usize, last: usize, fixed: bool) -> Rows {
    Rows { first, last, fixed }
}

#[test]
fn rows_are_shared_out_in_order_with_the_fixed_points_last() {
    let parts = sweep::split_rows(17, 5);
    assert_eq!(parts, vec![rows(0, 3, false), rows(4, 7, false), rows(8, 10, false), rows(11, 13, false), rows(14, 16, true)]);
    assert_eq!(sweep::split_rows(17, 1), vec![rows(0, 16, true)]);
    assert_eq!(sweep::split_rows(3, 0), vec![rows(0, 2, true)], "no parts is one part");
    assert_eq!(sweep::split_rows(3, 5), vec![rows(0, 0, false), rows(1, 1, false), rows(2, 2, true)], "one row per part at most");
}

#[test]
fn part_count_just_past_the_limit() {
    // one transistor, one state, ten rows of 300 points: 3000 fits one process
    assert_eq!(sweep::PROCESS_DEVICE_POINTS, 3000);
    assert_eq!(sweep::part_count(1, 1, 10, 300, 0), 1);
    assert_eq!(sweep::part_count(1, 1, 10, 300, 1), 2, "one fixed point more");
    assert_eq!(sweep::part_count(2, 1, 10, 150, 0), 1);
    assert_eq!(sweep::part_count(1, 2, 10, 150, 1), 2, "two states of one fixed point more");

    // ebufn_8: 17 rows of 17 and 4 fixed points at 38 transistors; four parts would put 5 rows (3230) in one
    assert_eq!(sweep::part_count(38, 1, 17, 17, 4), 5);
    assert_eq!(sweep::part_count(6, 1, 17, 17, 4), 1, "einvn_1, 1758");
    assert_eq!(sweep::part_count(10, 1, 17, 17, 4), 1, "ten transistors, 2930");

    // a row that alone is past the limit still runs as one row
    assert_eq!(sweep::part_count(1000, 1, 4, 17, 4), 4);
}

fn plan_of(cell: &str, corner: &scaledlib::config::Corner) -> Vec<sweep::Sweep> {
    let kit = scaledlib::liberty::parse_file(&corner.kit_liberty().unwrap()).unwrap();
    let model = CellModel::from_subckt(scaledlib::cell::read_kit_subckt(cell).unwrap()).unwrap();
    sweep::plan(&model, &kit).unwrap()
}

#[test]
fn only_ebufn_8_is_split() {
    for corner in [tt(), ss()] {
        for cell in ["sky130_fd_sc_hd__einvn_1", "sky130_fd_sc_hd__nor3_1"] {
            for planned in plan_of(cell, &corner) {
                assert_eq!(planned.parts, 1, "{cell} {} at {}", planned.name(), corner.name);
                assert_eq!(planned.part_name(&planned.row_parts()[0]), planned.name());
            }
        }
        let planned: Vec<_> =
            plan_of("sky130_fd_sc_hd__ebufn_8", &corner).into_iter().filter(|s| s.timing_type != TimingType::ThreeStateDisable).collect();
        assert_eq!(planned.len(), 4);
        for planned in planned {
            assert_eq!(planned.states.len(), 1);
            assert_eq!(planned.parts, 5, "{} at {}", planned.name(), corner.name);
            let names: Vec<String> = planned.row_parts().iter().map(|rows| planned.part_name(rows)).collect();
            assert_eq!(names[0], format!("{}_rows0-3", planned.name()));
            assert_eq!(names[4], format!("{}_rows14-16", planned.name()));
        }
    }
}

/// A whole result of two side states on a 5 by 3 lattice, every value different.
fn whole() -> SweepResult {
    let state = |k: usize, side: bool| {
        let value = |i: usize, j: usize, kind: f64| kind + k as f64 + 0.1 * i as f64 + 0.01 * j as f64;
        StateResult {
            side: vec![("B".to_string(), side)],
            delay: (0..5).map(|i| (0..3).map(|j| value(i, j, 1.0)).collect()).collect(),
            transition: (0..5).map(|i| (0..3).map(|j| value(i, j, 10.0)).collect()).collect(),
            fixed_delay: vec![vec![0.5 + k as f64, 0.6], vec![0.7, 0.8]],
            fixed_transition: vec![vec![5.5 + k as f64, 5.6], vec![5.7, 5.8]],
        }
    };
    SweepResult {
        related_pin: "A".into(),
        output: "Y".into(),
        timing_type: "combinational".into(),
        timing_sense: "negative_unate".into(),
        output_rises: false,
        grid_1: vec![0.0, 1.0],
        grid_2: vec![0.0, 2.0],
        lattice_1: vec![0.0, 0.25, 0.5, 0.75, 1.0],
        lattice_2: vec![0.0, 1.0, 2.0],
        fixed_1: vec![1.0 / 3.0, 2.0 / 3.0],
        fixed_2: vec![2.0 / 3.0, 4.0 / 3.0],
        load_offset_pf: 0.0002,
        states: vec![state(0, false), state(1, true)],
        deck: "whole/sweep.sp".into(),
        deck_hash: "whole".into(),
        transients: 2 * (15 + 4),
    }
}

/// The part of a whole result that one process over `rows` prints.
fn cut(whole: &SweepResult, rows: Rows) -> Part {
    let mut result = whole.clone();
    for state in &mut result.states {
        state.delay = state.delay[rows.first..=rows.last].to_vec();
        state.transition = state.transition[rows.first..=rows.last].to_vec();
        if !rows.fixed {
            state.fixed_delay.clear();
            state.fixed_transition.clear();
        }
    }
    result.deck = format!("rows{}-{}/sweep.sp", rows.first, rows.last);
    result.deck_hash = format!("hash{}", rows.first);
    result.transients = 2 * (rows.count() * 3 + if rows.fixed { 4 } else { 0 });
    Part { rows, result }
}

fn parts(shares: &[Rows]) -> Vec<Part> {
    let whole = whole();
    shares.iter().map(|rows| cut(&whole, *rows)).collect()
}

#[test]
fn merged_parts_are_the_whole_in_either_order() {
    let shares = sweep::split_rows(5, 3);
    let mut forward = parts(&shares);
    let merged = sweep::merge(forward.clone()).unwrap();
    let want = SweepResult {
        deck: "rows0-1/sweep.sp, rows2-3/sweep.sp, rows4-4/sweep.sp".into(),
        deck_hash: "hash0,hash2,hash4".into(),
        ..whole()
    };
    assert_eq!(merged, want);

    forward.reverse();
    assert_eq!(sweep::merge(forward).unwrap(), want);

    // one whole part is the result as it was stored
    let alone = sweep::merge(parts(&[rows(0, 4, true)])).unwrap();
    assert_eq!(alone, SweepResult { deck: "rows0-4/sweep.sp".into(), deck_hash: "hash0".into(), ..whole() });
}

#[test]
fn missing_or_repeated_rows_fail() {
    let missing = sweep::merge(parts(&[rows(0, 1, false), rows(3, 4, true)])).unwrap_err();
    assert!(format!("{missing:#}").contains("row 2"), "{missing:#}");
    let overlap = sweep::merge(parts(&[rows(0, 2, false), rows(2, 4, true)])).unwrap_err();
    assert!(format!("{overlap:#}").contains("row 2 (slew 0.5 ns) is in two parts"), "{overlap:#}");
    let twice = sweep::merge(parts(&[rows(0, 4, false), rows(0, 4, true)])).unwrap_err();
    assert!(format!("{twice:#}").contains("row 0"), "{twice:#}");
    let last = sweep::merge(parts(&[rows(0, 3, true)])).unwrap_err();
    assert!(format!("{last:#}").contains("row 4"), "{last:#}");
    assert!(sweep::merge(Vec::new()).is_err(), "no part");
}

#[test]
fn fixed_points_in_exactly_one_part() {
    assert!(sweep::merge(parts(&[rows(0, 1, false), rows(2, 4, false)])).is_err(), "in none");
    assert!(sweep::merge(parts(&[rows(0, 1, true), rows(2, 4, true)])).is_err(), "in both");
    let early = sweep::merge(parts(&[rows(0, 1, true), rows(2, 4, false)])).unwrap();
    assert_eq!(early.states, whole().states, "the fixed points may go with any part");
}

#[test]
fn parts_that_disagree_fail() {
    let changes: [(&str, fn(&mut SweepResult)); 9] = [
        ("the index grids", |r| r.grid_2[1] = 2.5),
        ("the index grids", |r| r.grid_1[0] = 0.01),
        ("the lattice", |r| r.lattice_1[1] = 0.3),
        ("the lattice", |r| r.lattice_2.push(3.0)),
        ("the fixed points", |r| r.fixed_2[0] = 0.7),
        ("the load offset", |r| r.load_offset_pf = 0.0003),
        ("the side states", |r| r.states[1].side[0].1 = false),
        ("the output edge", |r| r.output_rises = true),
        ("the arc", |r| r.related_pin = "B".into()),
    ];
    for (what, change) in changes {
        // the odd part first and last, so it is compared both ways round
        for odd in [0, 2] {
            let mut planted = parts(&sweep::split_rows(5, 3));
            change(&mut planted[odd].result);
            let error = sweep::merge(planted).unwrap_err();
            assert!(format!("{error:#}").contains(what), "{what}: {error:#}");
        }
    }
}

#[test]
fn garbled_parts_fail() {
    let mut short_row = parts(&sweep::split_rows(5, 3));
    short_row[1].result.states[0].delay[1].pop();
    assert!(sweep::merge(short_row).is_err(), "a row with a point missing");

    let mut extra_row = parts(&sweep::split_rows(5, 3));
    extra_row[0].result.states[1].transition.push(vec![1.0, 2.0, 3.0]);
    assert!(sweep::merge(extra_row).is_err(), "a row more than the part's");

    let mut no_fixed = parts(&sweep::split_rows(5, 3));
    no_fixed[2].result.states[0].fixed_transition.clear();
    assert!(sweep::merge(no_fixed).is_err(), "the fixed points missing from their part");

    let mut stray_fixed = parts(&sweep::split_rows(5, 3));
    stray_fixed[0].result.states[0].fixed_delay = vec![vec![1.0, 2.0], vec![3.0, 4.0]];
    assert!(sweep::merge(stray_fixed).is_err(), "fixed points in a part that has none");

    let mut outside = parts(&sweep::split_rows(5, 3));
    outside[2].rows = rows(4, 5, true);
    assert!(sweep::merge(outside).is_err(), "a row past the lattice");

    let mut reversed = parts(&sweep::split_rows(5, 3));
    reversed[1].rows = rows(3, 2, false);
    assert!(sweep::merge(reversed).is_err(), "rows given last to first");
}

#[test]
fn a_failed_part_fails_its_sweep_only() {
    let good = parts(&sweep::split_rows(5, 3));
    let mut outcomes: Vec<(usize, anyhow::Result<Part>)> = Vec::new();
    for part in good.iter().cloned() {
        outcomes.push((0, Ok(part)));
    }
    outcomes.push((1, Ok(good[0].clone())));
    outcomes.push((1, Err(anyhow::anyhow!("ngspice reported an error on sweep_rows2-3/sweep.sp"))));
    outcomes.push((1, Ok(good[2].clone())));
    let merged = sweep::gather(2, outcomes).unwrap();
    assert_eq!(merged[0].as_ref().unwrap().states, whole().states);
    let error = merged[1].as_ref().unwrap_err();
    assert!(format!("{error:#}").contains("sweep_rows2-3/sweep.sp"), "the error names the deck: {error:#}");

    let lost = sweep::gather(2, vec![(0, Ok(good[0].clone()))]).unwrap();
    assert!(lost[1].is_err(), "a sweep with no part");
    assert!(sweep::gather(1, vec![(1, Ok(good[0].clone()))]).is_err(), "a part of no sweep");
}

fn nor3_case(name: &str) -> (CellModel, sweep::Sweep, std::path::PathBuf, scaledlib::liberty::Conventions, std::path::PathBuf) {
    let corner = tt();
    let kit = scaledlib::liberty::parse_file(&corner.kit_liberty().unwrap()).unwrap();
    let conventions = scaledlib::liberty::conventions(&kit).unwrap();
    let dir = common::run_dir("split", name);
    std::fs::create_dir_all(&dir).unwrap();
    let file = write_kit_subckt("sky130_fd_sc_hd__nor3_1", &dir).unwrap();
    let model = CellModel::from_subckt(read_subckt(&std::fs::read_to_string(&file).unwrap(), "sky130_fd_sc_hd__nor3_1").unwrap()).unwrap();
    let mut chosen = sweep::plan(&model, &kit).unwrap().into_iter().find(|s| s.related_pin == "A" && s.input_rises).unwrap();
    chosen.grid_1 = vec![0.01, 0.5];
    chosen.grid_2 = vec![0.0005, 0.02];
    (model, chosen, file, conventions, dir.join("runs"))
}

#[test]
fn part_decks_print_only_their_rows() {
    let (model, chosen, file, conventions, _) = nor3_case("part-decks");
    let corner = tt();
    let bench = sweep::Bench { corner: &corner, conventions: &conventions, subckt: &file, ports: &model.subckt.ports };
    let whole = sweep::fill_deck(&chosen, &bench).unwrap();
    let markers = |text: &str| text.lines().filter_map(|l| l.strip_prefix("echo point ")).map(str::to_string).collect::<Vec<_>>();
    let all = markers(&whole.text);
    assert_eq!(all.len(), 25 + 4);

    let first = sweep::fill_part_deck(&chosen, &bench, &rows(0, 1, false)).unwrap();
    let last = sweep::fill_part_deck(&chosen, &bench, &rows(2, 4, true)).unwrap();
    assert_eq!((first.transients(), last.transients()), (10, 19));
    assert_eq!([markers(&first.text), markers(&last.text)].concat(), all, "the parts print the whole's points in its order");

    // a part's printed points land in its own rows
    let printed: Vec<(String, Vec<f64>)> = markers(&last.text).into_iter().enumerate().map(|(k, m)| (m, vec![1e-11 * (k + 1) as f64, 3e-11])).collect();
    let path = std::path::Path::new("sweep.sp");
    let states = sweep::read_points(&chosen, &last, &printed, path).unwrap();
    assert_eq!(states[0].delay.len(), 3);
    assert!((states[0].delay[0][0] - 0.01).abs() < 1e-12);
    assert!((states[0].fixed_delay[1][1] - 0.19).abs() < 1e-12);
    let states = sweep::read_points(&chosen, &first, &printed[..10], path).unwrap_err();
    assert!(format!("{states:#}").contains("printed where"), "the last part's points in the first part's deck");
    assert!(sweep::read_points(&chosen, &last, &printed[1..], path).is_err(), "a missing point");

    assert!(sweep::fill_part_deck(&chosen, &bench, &rows(3, 5, true)).is_err(), "a row past the lattice");
    assert!(sweep::fill_part_deck(&chosen, &bench, &rows(3, 2, true)).is_err(), "rows last to first");
}

#[test]
fn split_sweep_gives_what_one_process_gives() {
    let (model, mut chosen, file, conventions, run_dir) = nor3_case("split-equals-whole");
    let corner = tt();
    let bench = sweep::Bench { corner: &corner, conventions: &conventions, subckt: &file, ports: &model.subckt.ports };
    let whole = sweep::run_sweep(&chosen, &bench, &run_dir).unwrap();

    chosen.parts = 3;
    let split = sweep::run_sweep(&chosen, &bench, &run_dir).unwrap();
    assert_eq!(split.states, whole.states, "every value to the last bit");
    assert_eq!((&split.lattice_1, &split.lattice_2, &split.fixed_1, &split.fixed_2), (&whole.lattice_1, &whole.lattice_2, &whole.fixed_1, &whole.fixed_2));
    assert_eq!(split.transients, whole.transients);

    // each part in its own folder, with its own deck, log and .spiceinit
    let name = chosen.name();
    for folder in [name.clone(), format!("{name}_rows0-1"), format!("{name}_rows2-3"), format!("{name}_rows4-4")] {
        let folder = run_dir.join(folder);
        for file in ["sweep.sp", "sweep.log", ".spiceinit", "result.json"] {
            assert!(folder.join(file).is_file(), "{}", folder.join(file).display());
        }
    }
    assert!(split.deck.contains(&format!("{name}_rows4-4")), "{}", split.deck);

    // a second run reuses every part, and a part whose stored result is garbled runs again alone
    let log = run_dir.join(format!("{name}_rows2-3")).join("sweep.log");
    let before = std::fs::metadata(&log).unwrap().modified().unwrap();
    std::fs::write(run_dir.join(format!("{name}_rows0-1")).join("result.json"), "{ garbled").unwrap();
    assert_eq!(sweep::run_sweep(&chosen, &bench, &run_dir).unwrap(), split);
    assert_eq!(std::fs::metadata(&log).unwrap().modified().unwrap(), before);
}

#[test]
fn a_part_that_fails_names_its_deck() {
    let (model, mut chosen, file, conventions, run_dir) = nor3_case("split-fails");
    std::fs::write(&file, ".subckt sky130_fd_sc_hd__nor3_1 A B C VGND VNB VPB VPWR Y\nR1 Y VPWR 1k\n.ends\n").unwrap();
    let corner = tt();
    let bench = sweep::Bench { corner: &corner, conventions: &conventions, subckt: &file, ports: &model.subckt.ports };
    chosen.parts = 2;
    let error = sweep::run_sweep(&chosen, &bench, &run_dir).unwrap_err();
    let text = format!("{error:#}");
    assert!(text.contains(&format!("{}_rows0-2/sweep.sp", chosen.name())), "{text}");
}
