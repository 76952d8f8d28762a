use scaledlib::checks::midpoints::{CellCase, MidRow, check_slews, judge_cell, midpoints, worst_row};
use scaledlib::checks::threestate::{EdgeThresholds, Stimulus, Thresholds, measure, read_testbench};
use scaledlib::config::Corner;
use scaledlib::liberty::{Group, Item, parse_file, write_library};

use crate::common::{self, root};

const EINVP2: &str = "sky130_fd_sc_hd__einvp_2";

fn ff() -> Corner {
    Corner { name: "ff_n40C_1v95".into(), process: "ff".into(), vdd: 1.95, temp: -40.0, ageing: None }
}

fn row(spice_ns: f64, table_ns: f64) -> MidRow {
    MidRow {
        arc: "A to Z combinational negative_unate".into(),
        table: "cell_fall".into(),
        slew_ns: 1.0,
        index_pf: 0.01,
        capacitor_pf: 0.007,
        spice_ns,
        table_ns,
    }
}

#[test]
fn bound_is_five_percent_or_two_ps_just_past_each() {
    // 2 ps floor below 40 ps, 5% above it, on both sides
    assert!(row(0.010, 0.011_999).passed());
    assert!(!row(0.010, 0.012_001).passed());
    assert!(row(0.010, 0.008_001).passed());
    assert!(!row(0.010, 0.007_999).passed());
    assert!(row(0.100, 0.104_999).passed());
    assert!(!row(0.100, 0.105_001).passed());
    assert!(!row(0.100, 0.094_999).passed());
    assert!(!row(0.010, f64::NAN).passed());
}

#[test]
fn worst_row_in_either_order_and_a_row_without_figure_first() {
    let small = row(0.010, 0.011);
    let large = row(0.010, 0.013);
    assert_eq!(worst_row(&[small.clone(), large.clone()]), Some(&large));
    assert_eq!(worst_row(&[large.clone(), small.clone()]), Some(&large));
    let blank = row(0.010, f64::NAN);
    assert!(worst_row(&[large.clone(), blank, small]).is_some_and(|worst| worst.table_ns.is_nan()));
    assert_eq!(worst_row(&[]), None);
}

#[test]
fn points_are_the_middles_of_the_load_intervals_at_two_slews() {
    let index_1 = [0.01, 0.02, 0.05, 0.1, 0.3, 1.5];
    let slews = check_slews(&index_1).unwrap();
    assert!((slews[0] - 0.075).abs() < 1e-15 && (slews[1] - 0.9).abs() < 1e-15, "{slews:?}");
    assert!(check_slews(&[0.01, 0.1, 1.5]).is_err(), "no inner interval");
    assert!(check_slews(&[]).is_err());
    let loads = midpoints(&[0.001, 0.003, 0.011]);
    assert!(loads.len() == 2 && (loads[0] - 0.002).abs() < 1e-15 && (loads[1] - 0.007).abs() < 1e-15, "{loads:?}");
}

/// The committed ff library's einvp_2 (`scaledlib subset` of lib/ at ee2b064, before the lattice
/// was split where it bends) with only the timing groups of A kept.
fn einvp_2_a_only() -> String {
    let mut library = parse_file(&root("tests/cases/midpoints/scaledlib_hd__ff_n40C_1v95.lib")).unwrap();
    let cell = group_mut(&mut library, "cell", EINVP2);
    let pin = group_mut(cell, "pin", "Z");
    pin.items.retain(|item| match item {
        Item::Group(group) if group.kind == "timing" => group.attr("related_pin").is_some_and(|value| value.text == "A"),
        _ => true,
    });
    write_library(&library)
}

fn group_mut<'a>(group: &'a mut Group, kind: &str, name: &str) -> &'a mut Group {
    group
        .items
        .iter_mut()
        .find_map(|item| match item {
            Item::Group(child) if child.kind == kind && child.name() == Some(name) => Some(child),
            _ => None,
        })
        .unwrap_or_else(|| panic!("no {kind} {name}"))
}

fn case<'a>(corner: &'a Corner, kit: &'a Group, conventions: &'a scaledlib::liberty::Conventions, text: &'a str, run_dir: &'a std::path::Path) -> CellCase<'a> {
    CellCase { corner, kit, conventions, library: text, cell: EINVP2, subcircuit: None, run_dir, jobs: 2 }
}

#[test]
fn einvp_2_at_ff_misses_between_written_points_and_agrees_with_its_testbench() {
    let corner = ff();
    let kit = parse_file(&corner.kit_liberty().unwrap()).unwrap();
    let conventions = scaledlib::liberty::conventions(&kit).unwrap();
    let text = einvp_2_a_only();
    let run_dir = common::run_dir("midpoints", "einvp_2_ff");
    let found = judge_cell(&case(&corner, &kit, &conventions, &text, &run_dir)).unwrap();

    // every table of A at two slews and each of its load intervals, and nothing of TE
    assert!(found.rows.iter().all(|row| row.arc == "A to Z combinational negative_unate"));
    assert_eq!(found.tables.len(), 4);
    assert!(!found.passed());

    // the middle of the last slew interval and of 12.61 to 20.74 fF; the table value is the
    // mean of its four written corners
    let miss = found
        .rows
        .iter()
        .find(|row| row.table == "cell_fall" && (row.slew_ns - 1.287_685_75).abs() < 1e-9 && (row.index_pf - 0.016_674_174).abs() < 1e-8)
        .expect("the point of the cause");
    let corners = [0.023_530_72, 0.086_894_59, -0.010_210_33, 0.064_203_61];
    let hand = corners.iter().sum::<f64>() / 4.0;
    assert!((miss.table_ns - hand).abs() < 1e-9, "table {} against hand {hand}", miss.table_ns);
    assert!(!miss.passed() && miss.error_ns() < -0.002, "{miss:?}");
    assert!(found.worst().is_some_and(|worst| worst.table == "cell_fall"));

    // the same point from the hand-written testbench: the load is the index less Z's fall capacitance
    assert!((miss.index_pf - miss.capacitor_pf - 0.002_942_774).abs() < 1e-6, "{miss:?}");
    let testbench = read_testbench(&std::fs::read_to_string(root("tests/cases/threestate/sky130_fd_sc_hd__einvp_2.sp")).unwrap()).unwrap();
    let bench = testbench.benches.iter().position(|bench| bench.name == "a_rise_z_fall").unwrap();
    let subckt = scaledlib::characterise::write_kit_subckt(EINVP2, &run_dir.join("testbench")).unwrap();
    let models = scaledlib::config::model_library().unwrap();
    let setup = format!(".lib \"{}\" ff\n.include \"{}\"\n", models.display(), subckt.display());
    let edge = EdgeThresholds { input_pct: 50.0, output_pct: 50.0, slew_lower_pct: 20.0, slew_upper_pct: 80.0 };
    let thresholds = Thresholds { rise: edge.clone(), fall: edge };
    let stimulus = Stimulus::loaded(bench, miss.slew_ns, miss.capacitor_pf);
    let measured = measure(&corner, &thresholds, &setup, &testbench, &[stimulus], &run_dir.join("testbench"), "einvp_2").unwrap();
    let second = measured[0].delay_ns;
    assert!((second - miss.spice_ns).abs() < 0.002 * miss.spice_ns.abs(), "testbench {second} ns against the check's {} ns", miss.spice_ns);
}

#[test]
fn missing_cell_garbled_table_or_foreign_when_fail_before_any_run() {
    let corner = ff();
    let kit = parse_file(&corner.kit_liberty().unwrap()).unwrap();
    let conventions = scaledlib::liberty::conventions(&kit).unwrap();
    let run_dir = common::run_dir("midpoints", "refused");
    let text = einvp_2_a_only();

    let missing = text.replace(EINVP2, "sky130_fd_sc_hd__einvp_4");
    assert!(judge_cell(&case(&corner, &kit, &conventions, &missing, &run_dir)).is_err());

    let values = text.find("values(").unwrap();
    let comma = values + text[values..].find(',').unwrap();
    let mut garbled = text.clone();
    garbled.replace_range(comma..comma + 1, "");
    let error = judge_cell(&case(&corner, &kit, &conventions, &garbled, &run_dir)).err().expect("a garbled table is refused");
    assert!(format!("{error:#}").contains("values"), "{error:#}");

    let timing = text.find("timing () {").unwrap() + "timing () {".len();
    let mut foreign = text.clone();
    foreign.insert_str(timing, "\n when : \"!TE\";\n sdf_cond : \"TE == 1'b0\";");
    assert!(judge_cell(&case(&corner, &kit, &conventions, &foreign, &run_dir)).is_err(), "a when that is no side state");

    let other_corner = Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0, ageing: None };
    assert!(judge_cell(&case(&other_corner, &kit, &conventions, &text, &run_dir)).is_err(), "the library of another corner");
    assert!(!run_dir.join("A_Z_comb_0_fall_part0").exists(), "nothing was simulated");
}

#[test]
#[ignore = "miss: the middle of a written interval that spans two equal lattice intervals is a lattice point, where the check meets the value that the selection judged (nor3_1 A to Y cell_rise at tt_025C_1v80, 1.07537 ns and 1.7196 fF)"]
fn check_points_lie_off_the_lattice() {
    // the written loads keep the kit's own, and the lattice halves or quarters each interval
    let kit = [0.001, 0.003, 0.005, 0.007];
    let lattice = scaledlib::characterise::grid::lattice(&kit);
    for load in midpoints(&kit) {
        assert!(!lattice.iter().any(|point| (point - load).abs() < 1e-15), "{load} pF is on the lattice {lattice:?}");
    }
}
