use std::path::{Path, PathBuf};

use scaledlib::cell::{CellModel, read_kit_subckt};
use scaledlib::characterise::disable::{self, Convention, DisableSweep, OnResistance};
use scaledlib::characterise::sweep::Bench;
use scaledlib::checks::disable::{Compared, DisableRow, against_library, compared_slews, library_only, library_tables, worst_compared, worst_row};
use scaledlib::config::Corner;
use scaledlib::liberty::{Conventions, Group, Table};
use scaledlib::sim::runner::RunLog;

use crate::common;

use crate::common::{root, tt};

const EINVN: &str = "sky130_fd_sc_hd__einvn_1";

struct Cell {
    model: CellModel,
    kit: Group,
    conventions: Conventions,
    subckt: PathBuf,
}

impl Cell {
    fn new(cell: &str, corner: &Corner) -> Cell {
        let kit = scaledlib::liberty::parse_file(&corner.kit_liberty().unwrap()).unwrap();
        let conventions = scaledlib::liberty::conventions(&kit).unwrap();
        let model = CellModel::from_subckt(read_kit_subckt(cell).unwrap()).unwrap();
        Cell { model, kit, conventions, subckt: PathBuf::from(format!("{cell}.sp")) }
    }

    fn bench<'a>(&'a self, corner: &'a Corner) -> Bench<'a> {
        Bench { corner, conventions: &self.conventions, subckt: &self.subckt, ports: &self.model.subckt.ports }
    }

    fn sweep(&self, output_rises: bool) -> DisableSweep {
        disable::plan(&self.model, &self.kit).unwrap().into_iter().find(|s| s.output_rises == output_rises).unwrap()
    }
}

fn header_conventions() -> Conventions {
    let path = root("tests/cases/liberty/header.lib");
    scaledlib::liberty::conventions(&scaledlib::liberty::parse_file(&path).unwrap()).unwrap()
}

fn on(cell: &str) -> OnResistance {
    OnResistance { cell: cell.into(), output: "Z".into(), low_ohm: 2000.0, high_ohm: 8000.0, step_v: 0.018, deck_hash: String::new() }
}

fn log(text: &str) -> RunLog {
    RunLog { dir: PathBuf::from("."), deck: PathBuf::from("disable.sp"), text: text.to_string() }
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1e-12)
}

/// Numbers of the first deck line that starts with `prefix`.
fn numbers(deck: &str, prefix: &str) -> Vec<f64> {
    let line = deck.lines().find(|l| l.starts_with(prefix)).unwrap_or_else(|| panic!("no line {prefix} in\n{deck}"));
    line.split_whitespace().filter_map(|w| w.trim_start_matches("val=").parse::<f64>().ok()).collect()
}

#[test]
fn settled_level_is_refused_just_past_ten_percent() {
    for vdd in [1.8, 1.6] {
        for driven_high in [false, true] {
            let level = |share: f64| if driven_high { vdd * (1.0 - share) } else { vdd * share };
            let share = disable::judge_settled(EINVN, "tt_025C_1v80", driven_high, level(0.099), vdd).unwrap();
            assert!((share - 0.099).abs() < 1e-12);
            let error = disable::judge_settled(EINVN, "tt_025C_1v80", driven_high, level(0.101), vdd).unwrap_err().to_string();
            for part in [EINVN, "tt_025C_1v80", &format!("driven {}", u8::from(driven_high)), &format!("{:.4} V", level(0.101))] {
                assert!(error.contains(part), "'{part}' missing from: {error}");
            }
        }
    }
    assert!(disable::judge_settled(EINVN, "tt_025C_1v80", true, f64::NAN, 1.8).is_err());
}

#[test]
fn pick_takes_the_least_median_within_the_limit() {
    assert_eq!(disable::pick(&[(30.0, true), (20.0, true)]), Some(1));
    assert_eq!(disable::pick(&[(20.0, true), (30.0, true)]), Some(0));
    assert_eq!(disable::pick(&[(10.0, false), (30.0, true), (20.0, true)]), Some(2));
    assert_eq!(disable::pick(&[(20.0, true), (30.0, true), (10.0, false)]), Some(0));
    assert_eq!(disable::pick(&[(10.0, false), (5.0, false)]), None);
    assert_eq!(disable::pick(&[]), None);
}

#[test]
fn kit_errors_divide_by_the_floor_near_zero() {
    let mut result = disable::DisableResult {
        cell: EINVN.into(),
        related_pin: "TE_B".into(),
        output: "Z".into(),
        timing_sense: "positive_unate".into(),
        output_rises: false,
        input_rises: true,
        side: vec![("A".into(), false)],
        grid_1: vec![0.01, 0.5],
        grid_2: vec![0.001, 0.002],
        slews: vec![0.01, 0.5],
        delays: vec![0.033, 0.009],
        fixed_slews: vec![],
        fixed_delays: vec![],
        convention: Convention::default(),
        on_resistance_ohm: 8000.0,
        resistor_ohm: 80000.0,
        settled_v: 1.62,
        vdd: 1.8,
        deck: String::new(),
        deck_hash: String::new(),
        transients: 2,
    };
    let kit = Table { index_1: vec![0.01, 0.5], index_2: vec![0.001, 0.002], values: vec![vec![0.030, 0.031], vec![-0.001, 0.050]] };
    let errors = disable::kit_errors(&result, &kit).unwrap();
    let want = [7.5, 5.0, 25.0, 82.0];
    assert!(errors.iter().zip(want).all(|(got, want)| (got - want).abs() < 1e-9), "{errors:?}");
    assert!((disable::median(&errors).unwrap() - 16.25).abs() < 1e-9);
    assert!((disable::median(&errors[..3]).unwrap() - 7.5).abs() < 1e-9);

    // a kit slew that was not simulated, and no values or a NaN, fail
    result.slews = vec![0.01, 0.4];
    assert!(disable::kit_errors(&result, &kit).is_err());
    assert!(disable::median(&[]).is_err());
    assert!(disable::median(&[1.0, f64::NAN]).is_err());

    // the table repeats each slew's delay along the load index
    let table = result.flat_table(&[0.001, 0.002, 0.004]);
    assert_eq!(table.values, vec![vec![0.033; 3], vec![0.009; 3]]);
    assert!((table.interpolate(0.2, 0.003) - table.interpolate(0.2, 0.001)).abs() < 1e-15);
}

#[test]
fn einvn_1_plan_maps_0_to_z_onto_cell_rise() {
    let cell = Cell::new(EINVN, &tt());
    let sweeps = disable::plan(&cell.model, &cell.kit).unwrap();
    assert_eq!(sweeps.len(), 2);
    let rise = &sweeps[0];
    let fall = &sweeps[1];
    assert!(rise.output_rises && !fall.output_rises);
    for sweep in &sweeps {
        assert_eq!((sweep.related_pin.as_str(), sweep.output.as_str()), ("TE_B", "Z"));
        assert!(sweep.input_rises, "TE_B rising disables einvn_1");
        assert_eq!(sweep.timing_sense.liberty_name(), "positive_unate");
        assert_eq!(sweep.slews.len(), 17);
        assert_eq!(sweep.fixed_slews.len(), 2);
        assert_eq!(sweep.grid_1.len(), 7);
        assert_eq!(sweep.slews[0], sweep.grid_1[0]);
    }
    // A high drives Z to 0 before a 0 to Z edge
    assert_eq!(rise.side, vec![("A".to_string(), true)]);
    assert_eq!(fall.side, vec![("A".to_string(), false)]);
    assert!(!rise.driven_high() && fall.driven_high());
}

#[test]
fn deck_fills_resistor_ramp_and_thresholds() {
    // header.lib: input 51% rise, slew 21% to 79% rise, so a ramp of slew / 0.58
    let corner = tt();
    let mut cell = Cell::new(EINVN, &corner);
    cell.conventions = header_conventions();
    for (output_rises, convention) in [(true, Convention::default()), (false, Convention::default()), (false, Convention { multiple: 20.0, threshold_pct: 20.0 })] {
        let mut sweep = cell.sweep(output_rises);
        sweep.slews = vec![0.01, 0.5];
        sweep.fixed_slews = vec![0.2];
        let deck = disable::fill_deck(&sweep, &cell.bench(&corner), &on(EINVN), &convention).unwrap();
        let text = &deck.text;
        assert!(text.starts_with("* scaledlib three_state_disable sweep sky130_fd_sc_hd__einvn_1 TE_B to Z"), "{text}");
        assert_eq!(deck.transients(), 3);

        let on_ohm = if output_rises { 2000.0 } else { 8000.0 };
        assert!(close(numbers(text, "RPULL Z far")[0], convention.multiple * on_ohm), "{text}");
        assert_eq!(numbers(text, "VFAR far 0 DC"), vec![0.0, if output_rises { 1.8 } else { 0.0 }]);
        assert_eq!(numbers(text, "VA A 0 DC"), vec![0.0, if output_rises { 1.8 } else { 0.0 }]);

        let ramps: Vec<Vec<f64>> = text
            .lines()
            .filter_map(|l| l.strip_prefix("alter @VTE_B[pwl] = ["))
            .map(|rest| rest.trim_end_matches(']').split_whitespace().map(|w| w.parse().unwrap()).collect())
            .collect();
        assert_eq!(ramps.len(), 3);
        for (pwl, slew) in ramps.iter().zip([0.01, 0.5, 0.2]) {
            assert_eq!([pwl[0], pwl[1], pwl[2], pwl[3], pwl[5]], [0.0, 0.0, 1e-10, 0.0, 1.8], "{pwl:?}");
            assert!((pwl[4] - pwl[2] - slew * 1e-9 / 0.58).abs() < 1e-16, "{pwl:?}");
        }

        let shift = 1.8 * convention.threshold_pct / 100.0;
        let target = text.lines().find(|l| l.starts_with("let target = settled ")).unwrap();
        let sign = if output_rises { "+" } else { "-" };
        let words: Vec<&str> = target.split_whitespace().collect();
        assert_eq!(words[4], sign, "{target}");
        assert!(close(words[5].parse().unwrap(), shift), "{target}");

        let delay = text.lines().find(|l| l.starts_with("meas tran delay ")).unwrap();
        assert!(delay.contains("trig v(TE_B) val=9.180000e-1 RISE=1"), "{delay}");
        assert!(delay.contains(&format!("targ v(Z) val=$&target {}=1", if output_rises { "RISE" } else { "FALL" })), "{delay}");
        assert!(text.contains("meas tran settled find v(Z) at=1.000000e-10"), "{text}");
    }
}

#[test]
fn on_resistance_deck_steps_each_level_from_its_rail() {
    let corner = tt();
    let cell = Cell::new(EINVN, &corner);
    let sweeps = disable::plan(&cell.model, &cell.kit).unwrap();
    let deck = disable::on_resistance_deck(&sweeps, &cell.bench(&corner)).unwrap();
    let text = &deck.text;
    assert!(text.starts_with("* scaledlib on-resistance sky130_fd_sc_hd__einvn_1 Z at tt_025C_1v80"), "{text}");
    assert_eq!(numbers(text, "VTE_B TE_B 0 DC"), vec![0.0, 0.0]);
    let sweeps_run: Vec<Vec<f64>> = text.lines().filter_map(|l| l.strip_prefix("dc VOUT ")).map(|l| numbers(l, "")).collect();
    assert_eq!(sweeps_run.len(), 2);
    // the whole 10% of VDD that a settled level may move, so the chord and not the slope at the rail
    assert!(close(sweeps_run[0][0], 0.0) && close(sweeps_run[0][1], 0.18) && close(sweeps_run[0][2], 0.18), "{text}");
    assert!(close(sweeps_run[1][0], 1.8) && close(sweeps_run[1][1], 1.62) && close(sweeps_run[1][2], -0.18), "{text}");
    let levels: Vec<&str> = text.lines().filter(|l| l.starts_with("alter @VA[dc]") || l.starts_with("echo point")).collect();
    assert_eq!(levels, vec!["alter @VA[dc] = 1.8", "echo point low A=1", "alter @VA[dc] = 0.0", "echo point high A=0"]);

    // 180 mV over 63.6 uA into the cell, and 180 mV over 21.4 uA out of it
    let good = "rail_current = -1.9e-12\nstep_current = -6.36e-05\npoint low A=1\nrail_current = 1.0e-12\nstep_current = 2.14e-05\npoint high A=0\n";
    let result = disable::read_on_resistance(&deck, &log(good), "hash".into()).unwrap();
    assert!((result.low_ohm - 0.18 / (6.36e-5 - 1.9e-12)).abs() < 1e-6, "{result:?}");
    assert!((result.high_ohm - 0.18 / (2.14e-5 - 1.0e-12)).abs() < 1e-6, "{result:?}");

    for bad in [
        good.replace("step_current = -6.36e-05\n", ""),
        good.replace("step_current = 2.14e-05", "step_current = failed"),
        good.replace("step_current = 2.14e-05", "step_current = nan"),
        good.replace("point high A=0\n", ""),
        good.replace("point low A=1", "point high A=1"),
        good.replace("-6.36e-05", "6.36e-05"),
        good.replace("step_current = -6.36e-05", "step_current = -1.9e-12"),
        format!("{good}rail_current = 1.0e-12\nstep_current = 2.14e-05\npoint high A=0\n"),
        String::new(),
    ] {
        assert!(disable::read_on_resistance(&deck, &log(&bad), "hash".into()).is_err(), "accepted:\n{bad}");
    }
}

#[test]
fn missing_or_garbled_disable_log_fails() {
    let corner = tt();
    let cell = Cell::new(EINVN, &corner);
    let mut sweep = cell.sweep(false);
    sweep.slews = vec![0.01, 0.5];
    sweep.fixed_slews = vec![0.2];
    let deck = disable::fill_deck(&sweep, &cell.bench(&corner), &on(EINVN), &Convention::default()).unwrap();
    let point = |settled: &str, delay: &str, marker: &str| format!("settled             =  {settled}\ndelay               =  {delay} targ=  1.6e-10 trig=  1.08e-10\npoint {marker}\n");
    let good = [point("1.623e+00", "5.30e-11", "lattice 1E-02"), point("1.623e+00", "-3.0e-12", "lattice 5E-01"), point("1.623e+00", "1.0e-11", "fixed 2.000000e-1")].concat();
    let values = disable::read_points(&deck, &log(&good)).unwrap();
    assert_eq!(values.len(), 3);
    assert!(close(values[0].1, 0.053) && close(values[1].1, -0.003) && close(values[2].0, 1.623), "{values:?}");

    for bad in [
        good.replacen("delay               =  5.30e-11 targ=  1.6e-10 trig=  1.08e-10\n", "", 1),
        good.replacen("5.30e-11", "failed", 1),
        good.replacen("1.623e+00", "nan", 1),
        good.replace("point fixed 2.000000e-1\n", ""),
        good.replace("fixed 2.000000e-1", "lattice 2.000000e-1"),
        good.replace("lattice 5E-01", "lattice 4E-01"),
        format!("{good}{}", point("1.623e+00", "1.0e-11", "fixed 2.000000e-1")),
        String::new(),
    ] {
        assert!(disable::read_points(&deck, &log(&bad)).is_err(), "accepted:\n{bad}");
    }
}

#[test]
fn bad_conventions_and_a_foreign_on_resistance_are_refused() {
    let corner = tt();
    let cell = Cell::new(EINVN, &corner);
    let sweep = cell.sweep(true);
    let bench = cell.bench(&corner);
    for convention in [Convention { multiple: 0.0, threshold_pct: 10.0 }, Convention { multiple: 10.0, threshold_pct: 0.0 }, Convention { multiple: 10.0, threshold_pct: 50.0 }] {
        assert!(disable::fill_deck(&sweep, &bench, &on(EINVN), &convention).is_err(), "{convention:?}");
    }
    assert!(disable::fill_deck(&sweep, &bench, &on("sky130_fd_sc_hd__ebufn_8"), &Convention::default()).is_err());
    let mut empty = sweep.clone();
    empty.slews.clear();
    assert!(disable::fill_deck(&empty, &bench, &on(EINVN), &Convention::default()).is_err());
}

#[test]
fn waveforms_and_crossings() {
    let names = vec!["v(rise_in)".to_string(), "v(rise_out)".to_string()];
    let good = " time v(rise_in) v(rise_out)\n 0 0 0.2\n 1e-11 0.9 0.1\n 2e-11 1.8 0.5\n";
    let (time, columns) = disable::read_waveforms(good, &names).unwrap();
    assert_eq!(time.len(), 3);
    // the output first dips, so the rising crossing of 0.3 V lies in the second interval
    let rising = disable::crossing(&time, &columns[1], 0.3, true).unwrap();
    assert!((rising - 1.5e-11).abs() < 1e-20, "{rising}");
    let falling = disable::crossing(&time, &columns[1], 0.15, false).unwrap();
    assert!((falling - 0.5e-11).abs() < 1e-20, "{falling}");
    assert!(disable::crossing(&time, &columns[1], 0.6, true).is_none());

    for bad in [
        "",
        " time v(rise_in)\n 0 0\n 1e-11 1\n",
        " time v(rise_in) v(rise_out)\n 0 0 0.2\n",
        " time v(rise_in) v(rise_out)\n 0 0 0.2\n 1e-11 0.9\n",
        " time v(rise_in) v(rise_out)\n 0 0 0.2\n 1e-11 0.9 x\n",
        " time v(rise_in) v(rise_out)\n 1e-11 0 0.2\n 0 0.9 0.1\n",
        " time v(fall_in) v(rise_out)\n 0 0 0.2\n 1e-11 0.9 0.1\n",
    ] {
        assert!(disable::read_waveforms(bad, &names).is_err(), "accepted:\n{bad}");
    }
}

fn second_row(delay_ns: f64, second_ns: f64) -> disable::SecondRow {
    disable::SecondRow {
        bench: "rise".into(),
        output_rises: true,
        slew_ns: 0.01,
        delay_ns,
        second_ns,
        on_resistance_ohm: 2828.0,
        second_on_ohm: 2802.0,
        second_resistor_ohm: 28020.0,
        second_settled_v: 0.178,
    }
}

#[test]
fn second_simulation_bound_is_five_percent_or_two_picoseconds() {
    assert!(second_row(0.1049, 0.100).passed());
    assert!(!second_row(0.1051, 0.100).passed());
    assert!(second_row(0.0951, 0.100).passed());
    assert!(!second_row(0.0949, 0.100).passed());
    assert!(second_row(0.0219, 0.020).passed());
    assert!(!second_row(0.0221, 0.020).passed());
    assert!(!second_row(f64::NAN, 0.020).passed());
    let report = disable::SecondReport { cell: EINVN.into(), corner: "tt_025C_1v80".into(), slews: vec![0.01, 0.5], rows: vec![] };
    assert!(!report.passed(), "no rows is no pass");
}

#[test]
fn testbenches_match_the_plans_of_their_cells() {
    for cell in [EINVN, "sky130_fd_sc_hd__ebufn_8"] {
        let path = root(&format!("tests/cases/disable/{cell}.sp"));
        let testbench = disable::read_testbench(&std::fs::read_to_string(&path).unwrap()).unwrap();
        let model = Cell::new(cell, &tt());
        assert_eq!(testbench.ports, model.model.subckt.ports);
        for sweep in disable::plan(&model.model, &model.kit).unwrap() {
            let bench = testbench.benches.iter().find(|b| b.output_rises == sweep.output_rises).unwrap();
            assert_eq!((bench.related_pin.as_str(), bench.output.as_str(), bench.input_rises), (sweep.related_pin.as_str(), sweep.output.as_str(), sweep.input_rises));
        }
    }
}

#[test]
fn garbled_testbench_fails() {
    let good = std::fs::read_to_string(root("tests/cases/disable/sky130_fd_sc_hd__einvn_1.sp")).unwrap();
    assert!(disable::read_testbench(&good).is_ok());
    for bad in [
        good.replace("*@ ports A TE_B VGND VNB VPB VPWR Z\n", ""),
        good.replace("*@ bench rise  TE_B     Z       rise   rise\n", "*@ bench rise  TE_B     Z       rise   up\n"),
        good.replace("*@ bench fall ", "*@ bench rise "),
        good.replace("*@ bench fall  TE_B     Z       rise   fall\n", "*@ bench fall  TE_B     Z       rise\n"),
        good.replace("*@ bench fall ", "*@ bench Fall "),
        format!("{good}.tran 1p 2n\n"),
        format!("{good}.end\n"),
        good.lines().filter(|l| !l.starts_with("*@ bench")).map(|l| format!("{l}\n")).collect(),
    ] {
        assert!(disable::read_testbench(&bad).is_err(), "accepted:\n{bad}");
    }
}

/// A hand-made 0 to Z disable run of einvn_1 at tt.
fn einvn_run(slews: Vec<f64>, delays: Vec<f64>, fixed_slews: Vec<f64>, fixed_delays: Vec<f64>) -> disable::DisableResult {
    let transients = slews.len() + fixed_slews.len();
    disable::DisableResult {
        cell: EINVN.into(),
        related_pin: "TE_B".into(),
        output: "Z".into(),
        timing_sense: "positive_unate".into(),
        output_rises: true,
        input_rises: true,
        side: vec![("A".into(), true)],
        grid_1: vec![0.01, 0.5],
        grid_2: vec![0.001, 0.002],
        slews,
        delays,
        fixed_slews,
        fixed_delays,
        convention: Convention::default(),
        on_resistance_ohm: 2828.0,
        resistor_ohm: 28280.0,
        settled_v: 0.177,
        vdd: 1.8,
        deck: String::new(),
        deck_hash: String::new(),
        transients,
    }
}

#[test]
fn missing_testbench_fails() {
    let corner = tt();
    let cell = Cell::new(EINVN, &corner);
    let dir = common::run_dir("disable", "missing-testbench");
    let result = einvn_run(vec![0.01, 0.5], vec![0.03, 0.09], vec![], vec![]);
    let error = disable::second_simulation(&[result], &cell.bench(&corner), Path::new("tests/cases/disable/missing.sp"), &dir).unwrap_err();
    assert!(format!("{error:#}").contains("cannot read testbench"), "{error:#}");
}

/// The smallest and the largest slew of einvn_1 at tt, both edges, against the second simulation.
#[test]
fn einvn_1_at_tt_against_the_second_simulation() {
    let corner = tt();
    let dir = common::run_dir("disable", "einvn_1-tt");
    let mut cell = Cell::new(EINVN, &corner);
    cell.subckt = scaledlib::characterise::write_kit_subckt(EINVN, &dir.join("netlist")).unwrap();
    let sweeps: Vec<DisableSweep> = disable::plan(&cell.model, &cell.kit)
        .unwrap()
        .into_iter()
        .map(|mut s| {
            s.slews = vec![s.slews[0], *s.slews.last().unwrap()];
            s.fixed_slews.clear();
            s
        })
        .collect();
    let bench = cell.bench(&corner);
    let on = disable::on_resistance(&sweeps, &bench, &dir).unwrap();
    assert!(on.low_ohm < on.high_ohm, "the NMOS pull-down is stronger than the stacked PMOS pull-up: {on:?}");

    // the pick of the study at tt_025C_1v80 with the on-resistance as the chord over 10% of VDD
    let convention = Convention::default();
    assert_eq!(convention, Convention { multiple: 20.0, threshold_pct: 10.0 });
    let results: Vec<_> = sweeps.iter().map(|s| disable::run_disable(s, &bench, &on, &convention, &dir).unwrap()).collect();
    for result in &results {
        assert_eq!(result.delays.len(), 2);
        assert!(result.settled_share() <= disable::SETTLED_LIMIT, "{result:?}");
        assert!(close(result.resistor_ohm, convention.multiple * on.at(!result.output_rises)));
        assert!(result.delays[0] > 0.0, "{result:?}");
    }

    let report = disable::second_simulation(&results, &bench, &root(&format!("tests/cases/disable/{EINVN}.sp")), &dir.join("second")).unwrap();
    println!("{}", report.table());
    let (least, most) = (sweeps[0].slews[0], sweeps[0].slews[1]);
    assert!(least < most);
    let rows: Vec<(bool, f64)> = report.rows.iter().map(|row| (row.output_rises, row.slew_ns)).collect();
    assert_eq!(rows, [(true, least), (true, most), (false, least), (false, most)]);
    assert!(report.passed(), "{}", report.table());
    // the delay changes along the slew, so each row was read from its own transient
    assert!((report.rows[0].second_ns - report.rows[1].second_ns).abs() > 0.01, "{}", report.table());
}

fn einvn_results() -> scaledlib::characterise::CellResult {
    let run = einvn_run(vec![0.01, 0.5], vec![0.03, 0.09], vec![0.17], vec![0.05]);
    scaledlib::characterise::CellResult {
        cell: EINVN.into(),
        corner: "tt_025C_1v80".into(),
        generator: "hand-made".into(),
        ngspice: "hand-made".into(),
        run: "hand-made".into(),
        function: "!A".into(),
        three_state: Some("TE_B".into()),
        inputs: vec!["A".into(), "TE_B".into()],
        output: "Z".into(),
        sweeps: Vec::new(),
        capacitance: Vec::new(),
        disable: vec![run],
        ageing: None,
    }
}

#[test]
fn check_results_refuses_before_simulating() {
    let testbench = root(&format!("tests/cases/disable/{EINVN}.sp"));
    let cases: [(&str, Corner, fn(&mut scaledlib::characterise::CellResult)); 3] = [
        ("are of tt_025C_1v80, not ss_100C_1v60", common::ss(), |_| {}),
        ("has no three-state output", tt(), |result| result.three_state = None),
        ("hold no disable run", tt(), |result| result.disable.clear()),
    ];
    for (expected, corner, change) in cases {
        let build = common::run_dir("disable", "refusals");
        let mut result = einvn_results();
        change(&mut result);
        let error = format!("{:#}", disable::check_results(&result, &corner, &build, &testbench).unwrap_err());
        assert!(error.contains(expected), "{error}");
        assert!(!build.exists(), "{} was written before the refusal", build.display());
    }
}

// the library's disable tables against the second simulation

const DISABLE_LIBRARY: &str = r#"/* made up for the disable check's tests */
library ("scaledlib_hd__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    nom_temperature : 25;
    cell ("sky130_fd_sc_hd__einvn_1") {
        pin ("A") { direction : input; capacitance : 0.0024; }
        pin ("TE_B") { direction : input; capacitance : 0.0032; }
        pin ("Z") {
            direction : output;
            three_state : "(TE_B)";
            timing () {
                cell_rise ("delay_template_2x3") {
                    index_1("0.01000000000, 0.5000000000");
                    index_2("0.001000000000, 0.002000000000, 0.004000000000");
                    values("0.04000000000, 0.04000000000, 0.04000000000", \
                        "0.09000000000, 0.09000000000, 0.09000000000");
                }
                cell_fall ("delay_template_2x3") {
                    index_1("0.01000000000, 0.5000000000");
                    index_2("0.001000000000, 0.002000000000, 0.004000000000");
                    values("0.1100000000, 0.1100000000, 0.1100000000", \
                        "0.1500000000, 0.1500000000, 0.1500000000");
                }
                fall_transition ("scalar") { values("0.000000000"); }
                related_pin : "TE_B";
                timing_type : "three_state_disable";
            }
            timing () {
                cell_rise ("delay_template_2x3") {
                    index_1("0.01000000000, 0.5000000000");
                    index_2("0.001000000000, 0.002000000000, 0.004000000000");
                    values("0.02, 0.03, 0.04", "0.05, 0.06, 0.07");
                }
                related_pin : "A";
                timing_type : "combinational";
            }
        }
    }
}
"#;

const ZERO_RISE: &str = "values(\"0.04000000000, 0.04000000000, 0.04000000000\"";
const ONE_FALL: &str = "values(\"0.1100000000, 0.1100000000, 0.1100000000\"";

/// The runs of both edges, their delays at 0.01 ns, and the second simulation's rows beside them.
fn second_of_both(rise: (f64, f64), fall: (f64, f64)) -> (disable::SecondReport, Vec<disable::DisableResult>) {
    let mut runs = Vec::new();
    let mut rows = Vec::new();
    for (output_rises, (delay_ns, second_ns)) in [(true, rise), (false, fall)] {
        let mut run = einvn_run(vec![0.01, 0.5], vec![delay_ns, 0.1], vec![], vec![]);
        run.output_rises = output_rises;
        runs.push(run);
        let mut row = second_row(delay_ns, second_ns);
        row.output_rises = output_rises;
        rows.push(row);
    }
    (disable::SecondReport { cell: EINVN.into(), corner: "tt_025C_1v80".into(), slews: vec![0.01], rows }, runs)
}

/// The runs of both edges at 0.01 and 0.5 ns, and the second simulation's rows beside them, each
/// edge's (sweep, second) pairs given at the two slews in turn.
fn second_at_both_slews(rise: [(f64, f64); 2], fall: [(f64, f64); 2]) -> (disable::SecondReport, Vec<disable::DisableResult>) {
    let mut runs = Vec::new();
    let mut rows = Vec::new();
    for (output_rises, pairs) in [(true, rise), (false, fall)] {
        let mut run = einvn_run(vec![0.01, 0.5], pairs.map(|(delay_ns, _)| delay_ns).to_vec(), vec![], vec![]);
        run.output_rises = output_rises;
        runs.push(run);
        for ((delay_ns, second_ns), slew_ns) in pairs.into_iter().zip([0.01, 0.5]) {
            rows.push(disable::SecondRow { output_rises, slew_ns, ..second_row(delay_ns, second_ns) });
        }
    }
    (disable::SecondReport { cell: EINVN.into(), corner: "tt_025C_1v80".into(), slews: vec![0.01, 0.5], rows }, runs)
}

fn compared(text: &str, rise: (f64, f64), fall: (f64, f64)) -> anyhow::Result<Vec<DisableRow>> {
    let tables = library_tables(text, &tt(), EINVN)?;
    let (report, runs) = second_of_both(rise, fall);
    against_library(&report, &runs, &tables)
}

fn report_table(rows: &[DisableRow]) -> String {
    scaledlib::checks::disable::table(EINVN, "tt_025C_1v80", &rows.iter().map(DisableRow::compared).collect::<Vec<_>>())
}

#[test]
fn library_disable_tables_are_read_at_the_smallest_slew() {
    let tables = library_tables(DISABLE_LIBRARY, &tt(), EINVN).unwrap();
    let read: Vec<(String, f64)> = tables.iter().map(|table| (table.describe(), table.delay_at(0.01).unwrap())).collect();
    assert_eq!(read, [("TE_B to Z, 0 to Z (cell_rise)".to_string(), 0.04), ("TE_B to Z, 1 to Z (cell_fall)".to_string(), 0.11)]);
    assert_eq!(tables[1].delay_at(0.5).unwrap(), 0.15);
    assert!(tables[0].delay_at(0.02).is_err(), "a slew between rows is not read");

    let rows = compared(DISABLE_LIBRARY, (0.0401, 0.0400), (0.1099, 0.1100)).unwrap();
    assert!(rows.iter().all(DisableRow::passed), "{rows:?}");
    let text = report_table(&rows);
    assert!(text.contains("| TE_B to Z, 1 to Z (cell_fall) | 0.01 | 2828.0 | 2802.0 | 28020.0 | 0.1780 | 110.00 | 109.90 | 110.00 | +0.00 | +0.00 | -0.10 | -0.09 | pass |"), "{text}");
    assert!(!text.contains("miss"), "{text}");
}

#[test]
fn doubled_library_disable_delay_misses() {
    // the sweep and the second simulation agree, and the library's 1 to Z delay is twice theirs
    let doubled = DISABLE_LIBRARY.replace(ONE_FALL, "values(\"0.2200000000, 0.2200000000, 0.2200000000\"");
    let rows = compared(&doubled, (0.04, 0.04), (0.11, 0.11)).unwrap();
    assert!(rows[0].passed() && !rows[1].passed() && rows[1].second.passed(), "{rows:?}");
    let (ratio, worst) = worst_row(&rows);
    assert!((ratio - 20.0).abs() < 1e-9, "110 ps over an allowed 5.5 ps: {ratio}");
    assert_eq!(worst, "library TE_B to Z, 1 to Z (cell_fall) at 0.01 ns: 220.00 ps against the second simulation's 110.00 ps, +110.00 ps (+100.00%, allowed 5.50 ps)");
    let text = report_table(&rows);
    assert!(text.contains("| miss |\n\nmiss: library TE_B to Z, 1 to Z (cell_fall) at 0.01 ns is 220.00 ps, and the second simulation gives 110.00 ps"), "{text}");
}

#[test]
fn results_form_gives_a_row_per_slew_and_edge() {
    let (report, runs) = second_at_both_slews([(0.04, 0.04), (0.09, 0.09)], [(0.11, 0.11), (0.15, 0.15)]);
    let tables = library_tables(DISABLE_LIBRARY, &tt(), EINVN).unwrap();
    let rows = against_library(&report, &runs, &tables).unwrap();
    let read: Vec<(bool, f64, f64)> = rows.iter().map(|row| (row.second.output_rises, row.second.slew_ns, row.library_ns)).collect();
    assert_eq!(read, [(true, 0.01, 0.04), (true, 0.5, 0.09), (false, 0.01, 0.11), (false, 0.5, 0.15)]);
    assert!(rows.iter().all(DisableRow::passed), "{rows:?}");
    let text = report_table(&rows);
    for (edge, slew) in [("0 to Z (cell_rise)", "0.01"), ("0 to Z (cell_rise)", "0.5"), ("1 to Z (cell_fall)", "0.01"), ("1 to Z (cell_fall)", "0.5")] {
        assert_eq!(text.matches(&format!("| TE_B to Z, {edge} | {slew} |")).count(), 1, "{text}");
    }

    // a row at another slew than its place, rows short of the slews, and a table without the largest slew
    let mut shifted = report.clone();
    shifted.rows[3].slew_ns = 0.4;
    assert!(format!("{:#}", against_library(&shifted, &runs, &tables).unwrap_err()).contains("at 0.4 ns stands where its row at 0.5 ns belongs"));
    let short = disable::SecondReport { rows: report.rows[..3].to_vec(), ..report.clone() };
    assert!(format!("{:#}", against_library(&short, &runs, &tables).unwrap_err()).contains("3 rows of the second simulation for 2 disable runs at 2 slews"));
    let narrow = DISABLE_LIBRARY.replacen("index_1(\"0.01000000000, 0.5000000000\")", "index_1(\"0.01000000000, 0.4000000000\")", 1);
    let error = format!("{:#}", against_library(&report, &runs, &library_tables(&narrow, &tt(), EINVN).unwrap()).unwrap_err());
    assert!(error.contains("TE_B to Z, 0 to Z (cell_rise) has no slew 0.5 ns"), "{error}");
}

#[test]
fn disable_delay_doubled_at_the_largest_slew_misses() {
    // the library's 1 to Z delay at 0.5 ns twice the sweep's and the second simulation's
    let doubled = DISABLE_LIBRARY.replace("\"0.1500000000, 0.1500000000, 0.1500000000\"", "\"0.3000000000, 0.3000000000, 0.3000000000\"");
    let (report, runs) = second_at_both_slews([(0.04, 0.04), (0.09, 0.09)], [(0.11, 0.11), (0.15, 0.15)]);
    let rows = against_library(&report, &runs, &library_tables(&doubled, &tt(), EINVN).unwrap()).unwrap();
    let passed: Vec<bool> = rows.iter().map(DisableRow::passed).collect();
    assert_eq!(passed, [true, true, true, false]);
    let (ratio, worst) = worst_row(&rows);
    assert!((ratio - 20.0).abs() < 1e-9, "150 ps over an allowed 7.5 ps: {ratio}");
    assert_eq!(worst, "library TE_B to Z, 1 to Z (cell_fall) at 0.5 ns: 300.00 ps against the second simulation's 150.00 ps, +150.00 ps (+100.00%, allowed 7.50 ps)");
    assert!(report_table(&rows).contains("\nmiss: library TE_B to Z, 1 to Z (cell_fall) at 0.5 ns is 300.00 ps, and the second simulation gives 150.00 ps\n"));

    // the sweep's 0 to Z delay doubled there instead, in a library that carries the second simulation's value
    let (report, runs) = second_at_both_slews([(0.04, 0.04), (0.18, 0.09)], [(0.11, 0.11), (0.15, 0.15)]);
    let rows = against_library(&report, &runs, &library_tables(DISABLE_LIBRARY, &tt(), EINVN).unwrap()).unwrap();
    let passed: Vec<(bool, bool)> = rows.iter().map(|row| (row.library_passed(), row.second.passed())).collect();
    assert_eq!(passed, [(true, true), (true, false), (true, true), (true, true)]);
    let (ratio, worst) = worst_row(&rows);
    assert!((ratio - 20.0).abs() < 1e-9, "90 ps over an allowed 4.5 ps: {ratio}");
    assert!(worst.starts_with("sweep TE_B to Z, 0 to Z (cell_rise) at 0.5 ns: 180.00 ps"), "{worst}");
}

#[test]
fn slew_ends_are_the_least_and_greatest_in_any_order() {
    for slews in [[0.01, 0.5, 0.2], [0.5, 0.2, 0.01], [0.2, 0.01, 0.5]] {
        assert_eq!(disable::slew_ends(slews).unwrap(), [0.01, 0.5]);
    }
    for bad in [vec![], vec![0.01], vec![0.01, 0.01], vec![0.0, 0.5], vec![0.01, f64::NAN], vec![-0.5, 0.01]] {
        assert!(disable::slew_ends(bad.clone()).is_err(), "{bad:?}");
    }
}

/// A run of one slew, or a run without the largest slew of the other, fails before ngspice runs.
#[test]
fn second_simulation_refuses_runs_without_both_slews() {
    let corner = tt();
    let cell = Cell::new(EINVN, &corner);
    let testbench = root(&format!("tests/cases/disable/{EINVN}.sp"));
    let rise = einvn_run(vec![0.01, 0.5], vec![0.03, 0.09], vec![], vec![]);
    let mut fall = einvn_run(vec![0.01, 0.4], vec![0.11, 0.14], vec![], vec![]);
    fall.output_rises = false;
    let single = einvn_run(vec![0.01], vec![0.03], vec![], vec![]);
    for (runs, expected) in [(vec![single], "a single slew of 0.01 ns"), (vec![rise.clone(), fall.clone()], "no run at slew 0.5 ns"), (vec![fall, rise], "no run at slew 0.5 ns")] {
        let dir = common::run_dir("disable", "both_slews");
        let error = format!("{:#}", disable::second_simulation(&runs, &cell.bench(&corner), &testbench, &dir).unwrap_err());
        assert!(error.contains(expected), "{error}");
        assert!(!dir.exists(), "a second simulation was begun");
    }
}

#[test]
fn library_disable_delay_just_past_five_percent_or_two_picoseconds_misses() {
    let library = |rise: &str, fall: &str| {
        DISABLE_LIBRARY
            .replace(ZERO_RISE, &format!("values(\"{rise}, {rise}, {rise}\""))
            .replace(ONE_FALL, &format!("values(\"{fall}, {fall}, {fall}\""))
    };
    // 5% of 110 ps is 5.5 ps; 5% of the 30 ps rise is 1.5 ps, under the 2 ps floor
    for (rise, fall, passes) in [
        ("0.03190000000", "0.1154000000", [true, true]),
        ("0.03210000000", "0.1156000000", [false, false]),
        ("0.02810000000", "0.1046000000", [true, true]),
        ("0.02790000000", "0.1044000000", [false, false]),
        ("0.03210000000", "0.1046000000", [false, true]),
        ("0.02810000000", "0.1156000000", [true, false]),
    ] {
        let rows = compared(&library(rise, fall), (0.03, 0.03), (0.11, 0.11)).unwrap();
        let passed: Vec<bool> = rows.iter().map(DisableRow::library_passed).collect();
        assert_eq!(passed, passes, "{rise} and {fall}");
    }
}

#[test]
fn library_lacking_a_disable_table_fails() {
    let group_start = DISABLE_LIBRARY.find("            timing () {").unwrap();
    let group_end = DISABLE_LIBRARY.find("            timing () {\n                cell_rise (\"delay_template_2x3\") {\n                    index_1(\"0.01000000000, 0.5000000000\");\n                    index_2(\"0.001000000000, 0.002000000000, 0.004000000000\");\n                    values(\"0.02").unwrap();
    let no_group = format!("{}{}", &DISABLE_LIBRARY[..group_start], &DISABLE_LIBRARY[group_end..]);
    let error = format!("{:#}", library_tables(&no_group, &tt(), EINVN).unwrap_err());
    assert!(error.contains("has no three_state_disable group"), "{error}");

    // one edge missing: the run of that edge finds no table
    let fall_start = DISABLE_LIBRARY.find("                cell_fall (").unwrap();
    let fall_end = DISABLE_LIBRARY.find("                fall_transition").unwrap();
    let no_fall = format!("{}{}", &DISABLE_LIBRARY[..fall_start], &DISABLE_LIBRARY[fall_end..]);
    let error = format!("{:#}", compared(&no_fall, (0.04, 0.04), (0.11, 0.11)).unwrap_err());
    assert!(error.contains("0 three_state_disable tables of sky130_fd_sc_hd__einvn_1 TE_B to Z, 1 to Z (cell_fall)"), "{error}");

    // the group without either delay table
    let rise_start = DISABLE_LIBRARY.find("                cell_rise (").unwrap();
    let no_delays = format!("{}{}", &DISABLE_LIBRARY[..rise_start], &DISABLE_LIBRARY[fall_end..]);
    assert!(format!("{:#}", library_tables(&no_delays, &tt(), EINVN).unwrap_err()).contains("holds no cell_rise or cell_fall"));

    // a cell the library does not hold
    assert!(library_tables(DISABLE_LIBRARY, &tt(), "sky130_fd_sc_hd__ebufn_8").is_err());
}

#[test]
fn library_disable_table_left_uncompared_fails() {
    // a table with no run, and one edge in two tables
    let (report, runs) = second_of_both((0.04, 0.04), (0.11, 0.11));
    let tables = library_tables(DISABLE_LIBRARY, &tt(), EINVN).unwrap();
    let error = format!("{:#}", against_library(&report, &runs[..1], &tables).unwrap_err());
    assert!(error.contains("rows of the second simulation for 1 disable runs"), "{error}");
    let rise_only = disable::SecondReport { rows: report.rows[..1].to_vec(), ..report.clone() };
    let error = format!("{:#}", against_library(&rise_only, &runs[..1], &tables).unwrap_err());
    assert!(error.contains("no disable run in the results: TE_B to Z, 1 to Z (cell_fall)"), "{error}");

    let fall_start = DISABLE_LIBRARY.find("                cell_fall (").unwrap();
    let fall_end = DISABLE_LIBRARY.find("                fall_transition").unwrap();
    let twice = format!("{}{}", &DISABLE_LIBRARY[..fall_end], &DISABLE_LIBRARY[fall_start..]);
    assert!(library_tables(&twice, &tt(), EINVN).is_err_and(|error| format!("{error:#}").contains("in two three_state_disable tables")));

    // rows paired with the runs of the other edge
    let mut swapped = runs.clone();
    swapped.reverse();
    assert!(against_library(&report, &swapped, &tables).is_err());
}

#[test]
fn garbled_library_disable_table_fails() {
    let cases = [
        ("a row not flat in load", DISABLE_LIBRARY.replace(ONE_FALL, "values(\"0.1100000000, 0.1100000001, 0.1100000000\"")),
        ("a number garbled", DISABLE_LIBRARY.replace(ONE_FALL, "values(\"0.1100000000, 0.11x, 0.1100000000\"")),
        ("a row short", DISABLE_LIBRARY.replace(ONE_FALL, "values(\"0.1100000000, 0.1100000000\"")),
        ("no related pin", DISABLE_LIBRARY.replace("                related_pin : \"TE_B\";\n                timing_type : \"three_state_disable\";", "                timing_type : \"three_state_disable\";")),
        ("two related pins", DISABLE_LIBRARY.replace("related_pin : \"TE_B\";", "related_pin : \"TE_B A\";")),
        ("time in ps", DISABLE_LIBRARY.replace("time_unit : \"1ns\";", "time_unit : \"1ps\";")),
        ("another corner", DISABLE_LIBRARY.replace("nom_voltage : 1.8;", "nom_voltage : 1.6;")),
        ("an open group", DISABLE_LIBRARY.replace("cell_fall (\"delay_template_2x3\") {", "cell_fall (\"delay_template_2x3\") {{")),
        ("the smallest slew missing", DISABLE_LIBRARY.replace("index_1(\"0.01000000000, 0.5000000000\");\n                    index_2(\"0.001000000000, 0.002000000000, 0.004000000000\");\n                    values(\"0.11", "index_1(\"0.01100000000, 0.5000000000\");\n                    index_2(\"0.001000000000, 0.002000000000, 0.004000000000\");\n                    values(\"0.11")),
    ];
    for (case, text) in cases {
        assert_ne!(text, DISABLE_LIBRARY, "{case} changed nothing");
        assert!(compared(&text, (0.04, 0.04), (0.11, 0.11)).is_err(), "{case} was accepted");
    }
}

const EBUFN8: &str = "sky130_fd_sc_hd__ebufn_8";

/// The smallest and the largest slew of ebufn_8's disable tables in the sample library.
const EBUFN8_SLEWS: [f64; 2] = [0.01, 1.5];

/// A build folder holding ebufn_8's disable runs at tt at the smallest and the largest slew alone,
/// with delays from the sample library it was written from, and the kit's subcircuit where the run
/// put it.
fn ebufn_8_build(dir: &Path, library: &str) -> PathBuf {
    let build = dir.join("build");
    let corner = tt();
    scaledlib::characterise::write_kit_subckt(EBUFN8, &scaledlib::characterise::runs_dir(&build, &corner.name).join("netlist")).unwrap();
    let tables = library_tables(library, &corner, EBUFN8).unwrap();
    let mut disable = Vec::new();
    for output_rises in [true, false] {
        let table = tables.iter().find(|table| table.output_rises == output_rises).unwrap();
        let mut run = einvn_run(EBUFN8_SLEWS.to_vec(), EBUFN8_SLEWS.iter().map(|slew| table.delay_at(*slew).unwrap()).collect(), vec![], vec![]);
        run.cell = EBUFN8.into();
        run.output_rises = output_rises;
        // the sweep's on-resistance is shown in the report and not compared
        run.on_resistance_ohm = 0.0;
        disable.push(run);
    }
    let result = scaledlib::characterise::CellResult { cell: EBUFN8.into(), function: "A".into(), disable, ..einvn_results() };
    scaledlib::characterise::save(&result, &build).unwrap();
    build
}

/// The sample library without ebufn_8's three_state_disable group.
fn without_disable_group(sample: &str) -> String {
    let end = sample.find("timing_type : \"three_state_disable\";").unwrap();
    let start = sample[..end].rfind("            timing () {").unwrap();
    let close = end + sample[end..].find("            }\n").unwrap() + "            }\n".len();
    format!("{}{}", &sample[..start], &sample[close..])
}

fn check_disable(lib: &Path, build: &Path, report: &Path, options: &[&str]) -> std::process::Output {
    std::process::Command::new(env!("CARGO_BIN_EXE_scaledlib"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["check", "disable", "--corner", "tt_025C_1v80", "--cells", EBUFN8])
        .args(options)
        .arg("--lib")
        .arg(lib)
        .arg("--build")
        .arg(build)
        .arg("--report")
        .arg(report)
        .output()
        .unwrap()
}

/// The report of a check of ebufn_8 that could not judge it.
fn failed_report(lib: &Path, build: &Path, report: &Path, options: &[&str]) -> String {
    let output = check_disable(lib, build, report, options);
    let text = std::fs::read_to_string(report).unwrap();
    assert!(!output.status.success() && text.contains("result: fail,"), "{text}");
    text
}

/// ebufn_8's 1 to Z delay at 0.01 ns doubled in a copy of the sample library, 106.37 ps to
/// 212.75 ps, against the second simulation through the command line.
#[test]
fn ebufn_8_doubled_disable_delay_misses_through_the_command() {
    let dir = common::run_dir("disable", "ebufn_8_command");
    let sample = sample_tt();
    let build = ebufn_8_build(&dir, &sample);
    let lib = dir.join("lib").join("scaledlib_hd__tt_025C_1v80.lib");
    let report = dir.join("disable_second.tt_025C_1v80.md");
    std::fs::create_dir_all(lib.parent().unwrap()).unwrap();

    // as written
    std::fs::write(&lib, &sample).unwrap();
    let output = check_disable(&lib, &build, &report, &[]);
    let text = std::fs::read_to_string(&report).unwrap();
    println!("{text}");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(text.contains("| 106.37 | 106.37 |"), "{text}");
    for edge in ["(cell_rise)", "(cell_fall)"] {
        for slew in EBUFN8_SLEWS {
            assert_eq!(report_column(&text, EBUFN8, edge, slew, "slew (ns)"), slew);
        }
    }
    assert_eq!(report_column(&text, EBUFN8, "(cell_fall)", 1.5, "sweep (ps)"), -177.96);

    // doubled
    let row = ["0.1063734000"; 7].join(", ");
    assert_eq!(sample.matches(&row).count(), 1);
    std::fs::write(&lib, sample.replace(&row, &["0.2127468000"; 7].join(", "))).unwrap();
    let output = check_disable(&lib, &build, &report, &[]);
    let text = std::fs::read_to_string(&report).unwrap();
    println!("{text}");
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains(&format!("disable at tt_025C_1v80: miss, worst {EBUFN8} library TE_B to Z, 1 to Z (cell_fall) at 0.01 ns: 212.75 ps against the second simulation's 106.")), "{stderr}");
    assert!(text.contains("\nmiss: library TE_B to Z, 1 to Z (cell_fall) at 0.01 ns is 212.75 ps"), "{text}");

    // without the disable group, before anything is simulated
    std::fs::write(&lib, without_disable_group(&sample)).unwrap();
    let runs = build.join("checks");
    std::fs::remove_dir_all(&runs).unwrap();
    let text = failed_report(&lib, &build, &report, &[]);
    assert!(text.contains("has no three_state_disable group"), "{text}");
    assert!(!runs.exists(), "a second simulation was run");
}

/// The committed libraries hold at every slew of the committed disable reports the sweep's delays
/// that those reports compared with the second simulation, so the library's comparison passes there.
#[test]
fn committed_disable_tables_match_the_committed_reports() {
    let config = scaledlib::config::Config::load(&root("config/sky130hd.toml")).unwrap();
    let mut compared = 0;
    for entry in std::fs::read_dir(root("lib")).unwrap() {
        let path = entry.unwrap().path();
        let Some(corner) = path.file_name().and_then(|name| scaledlib::checks::reports::library_corner(&name.to_string_lossy()).map(String::from)) else {
            continue;
        };
        let library = scaledlib::checks::reports::read_library(&path).unwrap();
        let report = std::fs::read_to_string(root(&format!("doc/results/disable_second.{corner}.md"))).unwrap();
        for cell in library.cells.iter().filter(|cell| cell.three_state) {
            let tables = library_tables(&library.text, config.corner(&corner).unwrap(), &cell.name).unwrap();
            assert_eq!(tables.len(), 2, "{corner} {}", cell.name);
            for table in &tables {
                let edge = if table.output_rises { "(cell_rise)" } else { "(cell_fall)" };
                let rows = report_rows(&report, &cell.name, edge);
                assert!(!rows.is_empty(), "{corner} {} {edge} has no row", cell.name);
                for row in rows {
                    let slew: f64 = row["slew (ns)"].parse().unwrap();
                    let sweep_ps: f64 = row["sweep (ps)"].parse().unwrap();
                    let library_ps = table.delay_at(slew).unwrap() * 1e3;
                    assert!((library_ps - sweep_ps).abs() <= 0.005 + 1e-9, "{corner} {} {edge} at {slew} ns: library {library_ps} ps, sweep {sweep_ps} ps", cell.name);
                }
                compared += 1;
            }
        }
    }
    // four three-state cells in each of the seven committed libraries
    assert_eq!(compared, 2 * 4 * 7);
}

/// The report's table rows of a cell and edge, each cell of a row under its header.
fn report_rows(report: &str, cell: &str, edge: &str) -> Vec<std::collections::HashMap<String, String>> {
    let cells = |line: &str| line.trim().trim_matches('|').split('|').map(|cell| cell.trim().to_string()).collect::<Vec<_>>();
    let header = report.lines().find(|line| line.starts_with("| cell |")).map(cells).unwrap();
    report
        .lines()
        .filter(|line| line.starts_with(&format!("| {cell} |")) && line.contains(edge))
        .map(|line| header.iter().cloned().zip(cells(line)).collect())
        .collect()
}

/// A column of the report's table row of a cell, edge and slew, read by its header.
fn report_column(report: &str, cell: &str, edge: &str, slew: f64, column: &str) -> f64 {
    let rows: Vec<_> = report_rows(report, cell, edge).into_iter().filter(|row| row["slew (ns)"].parse::<f64>().unwrap() == slew).collect();
    let [row] = rows.as_slice() else { panic!("{} rows of {cell} {edge} at {slew} ns", rows.len()) };
    row[column].parse().unwrap()
}

// the library-only form

/// The sample library at tt, its 1 to Z row of ebufn_8 at 0.01 ns, and a copy of the library in
/// a run folder of the test.
fn sample_copy(dir: &Path, text: &str) -> PathBuf {
    let lib = dir.join("lib").join("scaledlib_hd__tt_025C_1v80.lib");
    std::fs::create_dir_all(lib.parent().unwrap()).unwrap();
    std::fs::write(&lib, text).unwrap();
    lib
}

fn sample_tt() -> String {
    std::fs::read_to_string(root("lib/sample/scaledlib_hd__tt_025C_1v80.lib")).unwrap()
}

const EBUFN8_ONE_TO_Z: &str = "0.1063734000";
const EBUFN8_ZERO_TO_Z_LARGEST: &str = "0.1498600000";

/// ebufn_8 of the sample library at tt, judged by the results form on results that hold the
/// library's delays and by the library-only form on a build folder without results or run folder.
#[test]
fn library_only_form_gives_the_figures_of_the_results_form() {
    let dir = common::run_dir("disable", "library_only");
    let sample = sample_tt();
    let build = ebufn_8_build(&dir, &sample);
    let lib = sample_copy(&dir, &sample);

    let results_report = dir.join("results.md");
    let output = check_disable(&lib, &build, &results_report, &[]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let bare = dir.join("bare");
    let library_report = dir.join("library.md");
    let output = check_disable(&lib, &bare, &library_report, &["--library-only"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let results_text = std::fs::read_to_string(&results_report).unwrap();
    let library_text = std::fs::read_to_string(&library_report).unwrap();
    println!("{results_text}\n{library_text}");

    for edge in ["(cell_rise)", "(cell_fall)"] {
        assert_eq!(report_rows(&library_text, EBUFN8, edge).len(), 2, "{library_text}");
        for slew in EBUFN8_SLEWS {
            for column in ["R_on op (ohm)", "resistor (ohm)", "settled (V)", "library (ps)", "second (ps)", "library error (ps)"] {
                let (results, library) = (report_column(&results_text, EBUFN8, edge, slew, column), report_column(&library_text, EBUFN8, edge, slew, column));
                assert_eq!(results, library, "{edge} at {slew} ns {column}");
            }
        }
    }
    assert_eq!(report_column(&library_text, EBUFN8, "(cell_fall)", 0.01, "library (ps)"), 106.37);
    assert_eq!(report_column(&library_text, EBUFN8, "(cell_rise)", 1.5, "library (ps)"), 149.86);
    assert!(library_text.contains("this run judges the library's delays alone"), "{library_text}");
    assert!(!library_text.contains("committed") && !library_text.contains("were compared"), "{library_text}");
    assert!(library_text.contains("No sweep results are read, so the sweep's columns are left out"), "{library_text}");
    assert!(!library_text.contains("sweep (ps)") && !library_text.contains("R_on sweep"), "{library_text}");
    assert!(!bare.join("results").exists() && !bare.join("runs").exists());

    // one row doubled at a time: 1 to Z at the smallest slew, 0 to Z at the largest
    for (value, doubled, arc, slew, library_ps, second_ps) in [
        (EBUFN8_ONE_TO_Z, "0.2127468000", "TE_B to Z, 1 to Z (cell_fall)", "0.01", "212.75", "106."),
        (EBUFN8_ZERO_TO_Z_LARGEST, "0.2997200000", "TE_B to Z, 0 to Z (cell_rise)", "1.5", "299.72", "149."),
    ] {
        let row = [value; 7].join(", ");
        assert_eq!(sample.matches(&row).count(), 1);
        std::fs::write(&lib, sample.replace(&row, &[doubled; 7].join(", "))).unwrap();
        let output = check_disable(&lib, &bare, &library_report, &["--library-only"]);
        let text = std::fs::read_to_string(&library_report).unwrap();
        assert!(!output.status.success());
        let stderr = String::from_utf8_lossy(&output.stderr);
        let worst = format!("disable at tt_025C_1v80: miss, worst {EBUFN8} library {arc} at {slew} ns: {library_ps} ps against the second simulation's {second_ps}");
        assert!(stderr.contains(&worst), "{stderr}");
        assert!(text.contains(&format!("\nmiss: library {arc} at {slew} ns is {library_ps} ps")), "{text}");
        assert_eq!(text.matches("| miss |").count(), 1, "{text}");
    }
}

#[test]
fn library_only_form_refuses_a_cell_without_a_disable_group() {
    let dir = common::run_dir("disable", "library_only_no_group");
    let lib = sample_copy(&dir, &without_disable_group(&sample_tt()));
    let build = dir.join("build");
    let report = dir.join("disable_second.tt_025C_1v80.md");
    let text = failed_report(&lib, &build, &report, &["--library-only"]);
    assert!(text.contains("has no three_state_disable group"), "{text}");
    assert!(!build.exists(), "a second simulation was begun");
}

#[test]
fn results_form_without_results_fails() {
    let dir = common::run_dir("disable", "no_results");
    let lib = sample_copy(&dir, &sample_tt());
    let build = dir.join("build");
    let report = dir.join("disable_second.tt_025C_1v80.md");
    let text = failed_report(&lib, &build, &report, &[]);
    assert!(text.contains(&format!("Not judged: no results for {EBUFN8} at tt_025C_1v80")), "{text}");
    assert!(!build.exists(), "a second simulation was begun");
}

/// A missing, garbled or mismatched testbench, or a disable group whose disabling edge is not
/// known, fails the library-only form before ngspice runs.
#[test]
fn library_only_form_fails_on_a_bad_testbench_or_timing_sense() {
    let dir = common::run_dir("disable", "library_only_testbench");
    let sample = sample_tt();
    let good = std::fs::read_to_string(root(&format!("tests/cases/disable/{EBUFN8}.sp"))).unwrap();
    let sense = "related_pin : \"TE_B\";\n                timing_sense : \"positive_unate\";\n                timing_type : \"three_state_disable\";";
    assert_eq!(sample.matches(sense).count(), 1);
    let cases = [
        ("missing", None, sample.clone(), "cannot read testbench".to_string()),
        ("garbled", Some(good.replace("*@ bench fall  TE_B     Z       rise   fall", "*@ bench fall  TE_B     Z       rise   down")), sample.clone(), "'down' is not an edge".to_string()),
        ("no bench", Some(good.replace("*@ bench fall  TE_B     Z       rise   fall\n", "")), sample.clone(), "has no bench of TE_B to Z fall".to_string()),
        ("other edge", Some(good.clone()), sample.replace(sense, &sense.replace("positive_unate", "negative_unate")), "disables on the other edge of TE_B".to_string()),
        ("no sense", Some(good.clone()), sample.replace(sense, &sense.replace("                timing_sense : \"positive_unate\";\n", "")), "has timing_sense []".to_string()),
        ("non-unate", Some(good.clone()), sample.replace(sense, &sense.replace("positive_unate", "non_unate")), "has timing_sense [\"non_unate\"]".to_string()),
    ];
    for (case, testbench, library, expected) in cases {
        assert!(testbench.as_ref().is_none_or(|text| text != &good) || library != sample, "{case} changed nothing");
        let case_dir = dir.join(case.replace(' ', "_"));
        let testbenches = case_dir.join("testbenches");
        std::fs::create_dir_all(&testbenches).unwrap();
        if let Some(text) = testbench {
            std::fs::write(testbenches.join(format!("{EBUFN8}.sp")), text).unwrap();
        }
        let lib = sample_copy(&case_dir, &library);
        let build = case_dir.join("build");
        let report = case_dir.join("report.md");
        let text = failed_report(&lib, &build, &report, &["--library-only", "--testbenches", testbenches.to_str().unwrap()]);
        assert!(text.contains(&expected), "{case}: {text}");
        let run_dir = build.join("checks").join("disable").join("tt_025C_1v80").join(EBUFN8);
        assert!(!run_dir.join("waveforms_1.txt").exists() && !run_dir.join(format!("{EBUFN8}.sp")).exists(), "{case}: ngspice was run");
    }
}

/// At an aged corner the library-only form simulates the aged subcircuit of `scaledlib netlist`,
/// and fails without it.
#[test]
fn library_only_form_at_an_aged_corner_needs_the_aged_subcircuit() {
    let dir = common::run_dir("disable", "library_only_aged");
    let build = dir.join("build");
    let report = dir.join("report.md");
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_scaledlib"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["check", "disable", "--corner", "ss_100C_1v60_nbti10y_sp50", "--cells", EINVN, "--library-only"])
        .args(["--lib", "lib/sample/scaledlib_hd__ss_100C_1v60_nbti10y_sp50.lib", "--build"])
        .arg(&build)
        .arg("--report")
        .arg(&report)
        .output()
        .unwrap();
    let text = std::fs::read_to_string(&report).unwrap();
    assert!(!output.status.success());
    let path = build.join("netlist").join("ss_100C_1v60_nbti10y_sp50").join(format!("{EINVN}.sp"));
    assert!(text.contains(&format!("cannot read the aged subcircuit that `scaledlib netlist` writes, {}", path.display())), "{text}");
}

/// DISABLE_LIBRARY with the sense of its disable group, whose rising TE_B disables Z.
fn sensed(text: &str) -> String {
    let related = "                related_pin : \"TE_B\";\n";
    assert_eq!(text.matches(related).count(), 1);
    text.replace(related, &format!("{related}                timing_sense : \"positive_unate\";\n"))
}

#[test]
fn compared_slews_are_the_least_and_greatest_of_unequal_indices_in_either_order() {
    let rise_index = "index_1(\"0.01000000000, 0.5000000000\");\n                    index_2(\"0.001000000000, 0.002000000000, 0.004000000000\");\n                    values(\"0.04";
    let fall_index = "index_1(\"0.01000000000, 0.5000000000\");\n                    index_2(\"0.001000000000, 0.002000000000, 0.004000000000\");\n                    values(\"0.11";
    let later = |index: &str| index.replace("0.01000000000, 0.5000000000", "0.02000000000, 0.5000000000");
    let wider = |index: &str| index.replace("0.01000000000, 0.5000000000", "0.01000000000, 0.7000000000");
    // each table lacks a slew that the other holds, on either edge
    let cases = [
        (later(rise_index), fall_index.to_string(), [0.01, 0.5], "0 to Z (cell_rise) has no slew 0.01 ns"),
        (rise_index.to_string(), later(fall_index), [0.01, 0.5], "1 to Z (cell_fall) has no slew 0.01 ns"),
        (wider(rise_index), fall_index.to_string(), [0.01, 0.7], "1 to Z (cell_fall) has no slew 0.7 ns"),
        (rise_index.to_string(), wider(fall_index), [0.01, 0.7], "0 to Z (cell_rise) has no slew 0.7 ns"),
    ];
    for (rise, fall, ends, missing) in cases {
        let text = sensed(&DISABLE_LIBRARY.replace(rise_index, &rise).replace(fall_index, &fall));
        let tables = library_tables(&text, &tt(), EINVN).unwrap();
        assert_ne!(tables[0].table.index_1, tables[1].table.index_1);
        assert_eq!(compared_slews(&tables).unwrap(), ends);
        let mut reversed = tables.clone();
        reversed.reverse();
        assert_eq!(compared_slews(&reversed).unwrap(), ends);

        // the table without the other's slew fails before anything is simulated
        for order in [tables, reversed] {
            let build = common::run_dir("disable", "compared_slews");
            let error = format!("{:#}", library_only(EINVN, &order, &tt(), &build, &root(&format!("tests/cases/disable/{EINVN}.sp"))).unwrap_err());
            assert!(error.contains(missing), "{error}");
            assert!(!build.exists());
        }
    }

    let tables = library_tables(&sensed(DISABLE_LIBRARY), &tt(), EINVN).unwrap();
    assert_eq!(compared_slews(&tables).unwrap(), [0.01, 0.5]);
    let mut zero = tables.clone();
    zero[1].table.index_1[0] = 0.0;
    assert!(compared_slews(&zero).is_err());
    let mut single = tables.clone();
    for table in &mut single {
        table.table.index_1 = vec![0.01, 0.01];
    }
    assert!(format!("{:#}", compared_slews(&single).unwrap_err()).contains("a single slew of 0.01 ns"));
    assert!(compared_slews(&[]).is_err());
}

#[test]
fn library_only_form_needs_both_edges_of_a_group() {
    let library = sensed(DISABLE_LIBRARY);
    let testbench = root(&format!("tests/cases/disable/{EINVN}.sp"));
    for (start, end, missing) in [("                cell_fall (", "                fall_transition", "1 to Z (cell_fall)"), ("                cell_rise (", "                cell_fall (", "0 to Z (cell_rise)")] {
        let (from, to) = (library.find(start).unwrap(), library.find(end).unwrap());
        let tables = library_tables(&format!("{}{}", &library[..from], &library[to..]), &tt(), EINVN).unwrap();
        assert_eq!(tables.len(), 1);
        let build = common::run_dir("disable", "one_edge");
        let error = format!("{:#}", library_only(EINVN, &tables, &tt(), &build, &testbench).unwrap_err());
        assert!(error.contains(&format!("and not its {missing}")), "{error}");
        assert!(!build.exists());
    }
}

#[test]
fn disabling_edge_comes_from_the_timing_sense() {
    let einvn = library_tables(&sensed(DISABLE_LIBRARY), &tt(), EINVN).unwrap();
    assert!(einvn.iter().all(|table| table.edge().unwrap().input_rises), "TE_B rising disables einvn_1");
    let edges: Vec<(bool, String, String)> = einvn.iter().map(|table| table.edge().unwrap()).map(|edge| (edge.output_rises, edge.related_pin, edge.output)).collect();
    assert_eq!(edges, [(true, "TE_B".into(), "Z".into()), (false, "TE_B".into(), "Z".into())]);

    let config = scaledlib::config::Config::load(&root("config/sky130hd.toml")).unwrap();
    let corner = config.corner("tt_025C_1v80").unwrap();
    let library = std::fs::read_to_string(root("lib/scaledlib_hd__tt_025C_1v80.lib")).unwrap();
    let einvp = library_tables(&library, corner, "sky130_fd_sc_hd__einvp_2").unwrap();
    assert_eq!(einvp.len(), 2);
    assert!(einvp.iter().all(|table| !table.edge().unwrap().input_rises), "TE falling disables einvp_2");

    let twice = sensed(DISABLE_LIBRARY).replace(
        "timing_sense : \"positive_unate\";\n",
        "timing_sense : \"positive_unate\";\n                timing_sense : \"positive_unate\";\n",
    );
    for text in [DISABLE_LIBRARY.to_string(), twice, sensed(DISABLE_LIBRARY).replace("positive_unate", "non_unate")] {
        let tables = library_tables(&text, &tt(), EINVN).unwrap();
        assert!(tables[0].edge().is_err(), "{text}");
    }
}

fn library_only_row(output_rises: bool, library_ns: f64, second_ns: f64) -> Compared {
    let row = second_row(0.0, second_ns);
    Compared {
        related_pin: "TE_B".into(),
        output: "Z".into(),
        second: disable::SecondEdge { output_rises, ..row.second() },
        library_ns,
        sweep: None,
    }
}

#[test]
fn library_only_rows_are_judged_on_the_library_alone() {
    // 5% of 110 ps is 5.5 ps; 5% of 30 ps is 1.5 ps, under the 2 ps floor
    for (library_ns, second_ns, passes) in [(0.1154, 0.11, true), (0.1156, 0.11, false), (0.1046, 0.11, true), (0.1044, 0.11, false), (0.0319, 0.03, true), (0.0321, 0.03, false), (0.0281, 0.03, true), (0.0279, 0.03, false)] {
        let row = library_only_row(false, library_ns, second_ns);
        assert_eq!(row.passed(), passes, "{library_ns} against {second_ns}");
        assert!(row.sweep_passed());
    }
    assert!(!library_only_row(false, f64::NAN, 0.11).passed());

    // the worst of unequal rows in both orders, the library's being the only figure
    let rise = library_only_row(true, 0.031, 0.03);
    let fall = library_only_row(false, 0.22, 0.11);
    for rows in [vec![rise.clone(), fall.clone()], vec![fall.clone(), rise.clone()]] {
        let (ratio, worst) = worst_compared(&rows);
        assert!((ratio - 20.0).abs() < 1e-9, "{ratio}");
        assert_eq!(worst, "library TE_B to Z, 1 to Z (cell_fall) at 0.01 ns: 220.00 ps against the second simulation's 110.00 ps, +110.00 ps (+100.00%, allowed 5.50 ps)");
    }

    let text = scaledlib::checks::disable::table(EINVN, "tt_025C_1v80", &[rise, fall]);
    let header = "| cell | corner | arc and edge | slew (ns) | R_on op (ohm) | resistor (ohm) | settled (V) | library (ps) | second (ps) | library error (ps) | library error (%) | result |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    assert!(text.starts_with(header), "{text}");
    assert!(text.contains("| TE_B to Z, 0 to Z (cell_rise) | 0.01 | 2802.0 | 28020.0 | 0.1780 | 31.00 | 30.00 | +1.00 | +3.33 | pass |"), "{text}");
    assert!(text.contains("| miss |\n\nmiss: library TE_B to Z, 1 to Z (cell_fall) at 0.01 ns is 220.00 ps, and the second simulation gives 110.00 ps\n"), "{text}");
    assert!(!text.contains("sweep"), "{text}");
}

/// The committed fresh library of ss_100C_1v60 under the name of ss_100C_1v60_nbti10y_dc, with
/// the netlist writer's aged subcircuit of einvp_2 in the build folder. At the smallest slew ten
/// years of dc stress move einvp_2's 1 to Z delay by 4.4% (190.9 ps to 199.3 ps in the make-libs
/// results), inside the 5% bound, so the fresh tables must miss at the largest slew.
#[test]
fn library_only_form_refuses_a_disable_table_that_was_never_aged() {
    let cell = "sky130_fd_sc_hd__einvp_2";
    let aged = "ss_100C_1v60_nbti10y_dc";
    let dir = common::run_dir("disable", "never_aged");
    let build = dir.join("build");
    let config = scaledlib::config::Config::load(&root("config/sky130hd.toml")).unwrap();
    let corner = config.corner(aged).unwrap();
    let input = scaledlib::ageing::AgeingInput::load(&root("config/ageing.toml"), None).unwrap();
    let kit = std::fs::read_to_string(scaledlib::cell::kit_spice_path().unwrap()).unwrap();
    let model = CellModel::from_subckt(read_kit_subckt(cell).unwrap()).unwrap();
    scaledlib::ageing::write_aged_netlist(&model, &kit, corner, &input, &scaledlib::characterise::aged_netlist_dir(&build, aged)).unwrap();

    let fresh = std::fs::read_to_string(root("lib/scaledlib_hd__ss_100C_1v60.lib")).unwrap();
    let header = "library (\"scaledlib_hd__ss_100C_1v60\") {";
    assert!(fresh.contains(header));
    // the fresh tables under the aged library's name and ageing attributes, so that only the
    // disable figures can tell them apart
    let dc = std::fs::read_to_string(root(&format!("lib/scaledlib_hd__{aged}.lib"))).unwrap();
    let defines: String = dc.lines().filter(|line| line.trim_start().starts_with("define(nbti_")).map(|line| format!("{line}\n")).collect();
    let attributes: String = {
        let start = dc.find(&format!("cell (\"{cell}\")")).unwrap();
        dc[start..].lines().skip(1).take_while(|line| !line.contains('{')).filter(|line| line.trim_start().starts_with("nbti_")).map(|line| format!("{line}\n")).collect()
    };
    assert_eq!((defines.lines().count(), attributes.lines().count()), (6, 6), "{defines}{attributes}");
    let mut renamed = String::new();
    for line in fresh.lines() {
        if line == header {
            renamed.push_str(&format!("library (\"scaledlib_hd__{aged}\") {{\n{defines}"));
            continue;
        }
        renamed.push_str(line);
        renamed.push('\n');
        if line.trim_start().starts_with("area :") {
            renamed.push_str(&attributes);
        }
    }
    let lib = dir.join("lib").join(format!("scaledlib_hd__{aged}.lib"));
    std::fs::create_dir_all(lib.parent().unwrap()).unwrap();
    std::fs::write(&lib, renamed).unwrap();

    let report = dir.join(format!("disable_second.{aged}.md"));
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_scaledlib"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["check", "disable", "--library-only", "--corner", aged, "--cells", cell])
        .arg("--lib")
        .arg(&lib)
        .arg("--build")
        .arg(&build)
        .arg("--report")
        .arg(&report)
        .output()
        .unwrap();
    let text = std::fs::read_to_string(&report).unwrap_or_default();
    println!("{text}");
    assert!(!output.status.success(), "a fresh disable table passed at {aged}:\n{text}");
    assert!(!text.is_empty(), "no report, so the library was refused before the disable figures: {}", String::from_utf8_lossy(&output.stderr));
    assert!(text.contains("result: miss, worst sky130_fd_sc_hd__einvp_2 library TE to Z, "), "{text}");
    let misses: Vec<&str> = text.lines().filter(|line| line.starts_with("miss: ")).collect();
    assert!(!misses.is_empty() && misses.iter().all(|line| line.contains(" at 5 ns is ")), "{text}");

    // 920.83 ps fresh against 1098.63 ps aged at 5 ns, over three times the allowed 54.93 ps
    let figure = |slew: f64, column: &str| report_column(&text, cell, "(cell_fall)", slew, column);
    assert_eq!(figure(0.01, "library error (%)"), -4.25, "{text}");
    let (error, second) = (figure(5.0, "library error (ps)"), figure(5.0, "second (ps)"));
    assert!(error.abs() > 3.0 * second.abs() * 0.05, "{error} ps against {second} ps");
}

#[test]
fn split_slews_join_in_order_and_refuse_a_clash() {
    let first = einvn_run(vec![0.01, 0.1, 0.5], vec![0.030, 0.035, 0.050], vec![], vec![]);
    let mut second = einvn_run(vec![0.3, 0.05], vec![0.045, 0.032], vec![], vec![]);
    second.settled_v = first.settled_v + 0.01;
    second.deck = "split.sp".into();
    second.deck_hash = "h2".into();
    let joined = disable::join_disable(first.clone(), second.clone()).unwrap();
    assert_eq!(joined.slews, [0.01, 0.05, 0.1, 0.3, 0.5]);
    assert_eq!(joined.delays, [0.030, 0.032, 0.035, 0.045, 0.050]);
    assert_eq!(joined.transients, 5);
    assert!(joined.deck.ends_with(", split.sp") && joined.deck_hash.ends_with(",h2"));

    // the settled level furthest from its rail is kept, in either order (0 to Z holds the output low)
    assert_eq!(joined.settled_v, second.settled_v);
    let mut nearer = second.clone();
    nearer.settled_v = first.settled_v - 0.001;
    assert_eq!(disable::join_disable(first.clone(), nearer).unwrap().settled_v, first.settled_v);

    // a slew in both runs, another resistor or another arc is refused
    let mut twice = second.clone();
    twice.slews[0] = 0.1;
    assert!(disable::join_disable(first.clone(), twice).is_err());
    let mut resistor = second.clone();
    resistor.resistor_ohm *= 2.0;
    assert!(disable::join_disable(first.clone(), resistor).is_err());
    let mut edge = second;
    edge.output_rises = false;
    assert!(disable::join_disable(first, edge).is_err());
}
