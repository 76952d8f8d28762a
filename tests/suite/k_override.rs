use std::path::Path;
use std::process::{Command, Output};

use scaledlib::checks::aged::aged_netlists;

use crate::common;

const CORNER: &str = "tt_025C_1v80_nbti10y_sp50";
const EINVN: &str = "sky130_fd_sc_hd__einvn_1";
const OVERRIDE: &str = "100,1.80=60";

fn scaledlib(args: &[&str], build: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_scaledlib"))
        .args(args)
        .arg("--build")
        .arg(build)
        .current_dir(common::root("."))
        .output()
        .expect("scaledlib could not be started")
}

fn netlist(build: &Path, k_override: Option<&str>) -> String {
    let mut args = vec!["netlist", "--corner", CORNER, "--cells", EINVN];
    if let Some(spec) = k_override {
        args.extend(["--k", spec]);
    }
    let output = scaledlib(&args, build);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8_lossy(&output.stdout).into_owned()
}

#[test]
fn override_scales_every_shift_of_einvn_1_as_the_hand_calculation() {
    let build = common::run_dir("k_override", "einvn_1");
    let table = netlist(&build, Some(OVERRIDE));
    for row in ["| sky130_fd_sc_hd__einvn_1 | X0 | A | 0.375 | 50.95 |", "| sky130_fd_sc_hd__einvn_1 | X1 | TE_B | 0.5 | 53.45 |"] {
        assert!(table.contains(row), "{table}");
    }

    let hand = common::root("tests/cases/aged/k_override.toml");
    let corners = [CORNER.to_string()];
    let report = aged_netlists(&build.join("netlist"), &corners, &[EINVN.to_string()], &hand).unwrap();
    assert!(report.passed(), "{}", report.table());

    // the table's 50 mV shifts no longer hold
    let table_shifts = common::root("tests/cases/aged/shifts.toml");
    let report = aged_netlists(&build.join("netlist"), &corners, &[EINVN.to_string()], &table_shifts).unwrap();
    assert_eq!(report.rows.iter().filter(|(_, row)| !row.passed()).count(), 3, "{}", report.table());

    let output = scaledlib(&["check", "aged-netlists", "--corner", CORNER, "--cells", EINVN, "--shifts", "tests/cases/aged/k_override.toml"], &build);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stdout));

    // comment of the written subcircuit
    let text = std::fs::read_to_string(build.join("netlist").join(CORNER).join(format!("{EINVN}.sp"))).unwrap();
    let line = text.lines().nth(1).unwrap();
    assert!(line.contains("dVt_ref 60 mV (overridden by --k 100,1.80=60), K 2.2995e-3 V s^-1/6"), "{line}");
}

#[test]
fn without_the_override_the_hand_calculation_of_the_override_fails() {
    let build = common::run_dir("k_override", "einvn_1_table");
    netlist(&build, None);
    let output = scaledlib(&["check", "aged-netlists", "--corner", CORNER, "--cells", EINVN, "--shifts", "tests/cases/aged/k_override.toml"], &build);
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(!output.status.success(), "{printed}");
    assert!(printed.contains("3 failures"), "{printed}");
}

#[test]
fn override_of_another_row_leaves_the_shifts() {
    let build = common::run_dir("k_override", "einvn_1_other_row");
    let output = scaledlib(&["netlist", "--corner", CORNER, "--cells", EINVN, "--k", "25,1.80=20"], &build);
    let printed = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "an override no corner uses was taken");
    assert!(printed.contains("25"), "{printed}");
    assert!(!build.join("netlist").join(CORNER).join(format!("{EINVN}.sp")).exists());
}
