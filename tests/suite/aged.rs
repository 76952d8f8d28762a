use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use scaledlib::ageing::{AgeingTable, aged_subckt, dc_stress_probabilities, stress_probabilities, threshold_shift_mv};
use scaledlib::cell::{CellModel, read_subckt};
use scaledlib::characterise::{self, CellResult};
use scaledlib::characterise::grid::lattice;
use scaledlib::characterise::sweep::{StateResult, SweepResult};
use scaledlib::checks::aged::{
    CellPin, DeviceRow, Kind, aged_netlists, ageing_direction, check_aged_subckt, direction_run, parse_shift_table,
    read_shift_table,
};
use scaledlib::config::kit_spice;

use crate::common;

use common::root;

const EINVN: &str = "sky130_fd_sc_hd__einvn_1";
const NOR3: &str = "sky130_fd_sc_hd__nor3_1";
const TT_10Y: &str = "tt_025C_1v80_nbti10y_sp50";
const CORNERS: [&str; 4] = [
    "tt_025C_1v80_nbti10y_sp50",
    "tt_025C_1v80_nbti3y_sp50",
    "ss_100C_1v60_nbti10y_sp50",
    "ss_100C_1v60_nbti10y_dc",
];

fn kit_text() -> String {
    let path = kit_spice().expect("PDK_ROOT must be set");
    std::fs::read_to_string(&path).expect("the kit netlist is readable")
}

fn shifts_path() -> PathBuf {
    root("tests/cases/aged/shifts.toml")
}

fn hand(corner: &str, cell: &str) -> BTreeMap<String, f64> {
    read_shift_table(&shifts_path())
        .unwrap()
        .shifts(corner, cell)
        .unwrap_or_else(|error| panic!("{error:#}"))
        .clone()
}

fn written_with(cell: &str, shifts: &BTreeMap<String, f64>) -> String {
    let shifts: Vec<(String, f64)> = shifts.iter().map(|(device, shift)| (device.clone(), *shift)).collect();
    aged_subckt(&kit_text(), cell, &shifts).unwrap_or_else(|error| panic!("{cell}: {error:#}"))
}

fn written(corner: &str, cell: &str) -> String {
    written_with(cell, &hand(corner, cell))
}

fn einvn() -> String {
    written(TT_10Y, EINVN)
}

fn check(text: &str, cell: &str, expected: &BTreeMap<String, f64>) -> anyhow::Result<Vec<DeviceRow>> {
    check_aged_subckt(&kit_text(), text, cell, expected)
}

fn check_einvn(text: &str) -> anyhow::Result<Vec<DeviceRow>> {
    check(text, EINVN, &hand(TT_10Y, EINVN))
}

fn assert_all_pass(rows: &[DeviceRow], what: &str) {
    for row in rows {
        assert!(row.passed(), "{what}: {row:?}");
    }
}

/// The einvn_1 text must give rows, and `device` must fail with a problem holding `needle`.
fn assert_row_fails(text: &str, device: &str, needle: &str) -> Vec<DeviceRow> {
    let rows = check_einvn(text).unwrap_or_else(|error| panic!("{error:#}\n{text}"));
    let row = rows.iter().find(|row| row.device == device).unwrap();
    assert!(!row.passed(), "{device} passes:\n{text}");
    assert!(
        row.problems.iter().any(|problem| problem.contains(needle)),
        "{device}: {:?} does not mention '{needle}'",
        row.problems
    );
    rows
}

fn assert_refused(text: &str, needle: &str) {
    let error = format!("{:#}", check_einvn(text).expect_err(text));
    assert!(error.contains(needle), "'{error}' does not mention '{needle}'");
}

// text edits

fn replace_line(text: &str, start: &str, new: &str) -> String {
    assert!(
        text.lines().any(|line| line.starts_with(start)),
        "no line starts with {start}"
    );
    text.lines()
        .map(|line| {
            if line.starts_with(start) {
                new.to_string()
            } else {
                line.to_string()
            }
        })
        .map(|line| line + "\n")
        .collect()
}

fn remove_line(text: &str, start: &str) -> String {
    assert!(
        text.lines().any(|line| line.starts_with(start)),
        "no line starts with {start}"
    );
    text.lines()
        .filter(|line| !line.starts_with(start))
        .map(|line| format!("{line}\n"))
        .collect()
}

fn before_ends(text: &str, lines: &str) -> String {
    text.replace(".ends", &format!("{lines}\n.ends"))
}

fn line_of<'a>(text: &'a str, start: &str) -> &'a str {
    text.lines().find(|line| line.starts_with(start)).unwrap()
}

/// Sets the value of a source and the shift of the comment above it.
fn with_shift(text: &str, source: &str, device: &str, source_mv: f64, comment_mv: f64) -> String {
    let line = line_of(text, &format!("{source} "));
    let words: Vec<&str> = line.split_whitespace().collect();
    let new = format!("{} {} {} DC {:.6}", words[0], words[1], words[2], source_mv * 1e-3);
    let lines: Vec<&str> = text.lines().collect();
    let at = lines.iter().position(|other| *other == line).unwrap();
    assert!(lines[at - 1].starts_with('*'));
    let mut out = String::new();
    for (index, other) in lines.iter().enumerate() {
        let other = match index {
            _ if index + 1 == at => format!("* {device} pfet: {comment_mv:.3} mV"),
            _ if index == at => new.clone(),
            _ => other.to_string(),
        };
        out.push_str(&other);
        out.push('\n');
    }
    out
}

// written netlists

#[test]
fn written_netlists_pass_at_every_corner() {
    for corner in CORNERS {
        for cell in [EINVN, NOR3] {
            let expected = hand(corner, cell);
            let rows = check(&written(corner, cell), cell, &expected).unwrap_or_else(|error| panic!("{error:#}"));
            assert_eq!(rows.len(), 6, "{corner} {cell}");
            assert_all_pass(&rows, &format!("{corner} {cell}"));
            let pmos: Vec<&DeviceRow> = rows.iter().filter(|row| row.kind == Kind::Pmos).collect();
            assert_eq!(pmos.len(), 3);
            for row in pmos {
                assert_eq!(row.hand_mv, expected.get(&row.device).copied());
                assert!(row.difference_mv().unwrap().abs() < 1e-6, "{row:?}");
                assert!(row.source.is_some());
            }
        }
    }
}

#[test]
fn einvn_1_rows_hold_the_hand_values() {
    let rows = check_einvn(&einvn()).unwrap();
    let by_device: BTreeMap<&str, &DeviceRow> = rows.iter().map(|row| (row.device.as_str(), row)).collect();
    assert_eq!(by_device["X0"].kind, Kind::Pmos);
    assert_eq!(by_device["X0"].gate, "A");
    assert!((by_device["X0"].written_mv.unwrap() - 42.46).abs() < 1e-9);
    assert!((by_device["X3"].written_mv.unwrap() - 44.54).abs() < 1e-9);
    for nmos in ["X2", "X4", "X5"] {
        assert_eq!(by_device[nmos].kind, Kind::Nmos);
        assert_eq!(by_device[nmos].written_mv, None);
        assert_eq!(by_device[nmos].source, None);
    }
}

#[test]
fn hand_typed_einvn_1_netlists_pass() {
    let corners: Vec<String> = CORNERS.iter().map(|corner| corner.to_string()).collect();
    let report = aged_netlists(
        &root("tests/cases/aged"),
        &corners,
        &[EINVN.to_string()],
        &shifts_path(),
    )
    .unwrap();
    assert!(report.passed(), "{}", report.table());
    assert_eq!(report.rows.len(), 24);
    assert!(report.failures().is_empty());
    let sources: Vec<&str> = report
        .rows
        .iter()
        .filter_map(|(_, row)| row.source.as_deref())
        .collect();
    assert_eq!(&sources[..3], ["Vage0", "Vage1", "Vage3"]);
}

#[test]
fn product_shifts_pass_against_the_hand_table() {
    let kit = kit_text();
    let reference = AgeingTable::load(&root("config/ageing.toml"))
        .unwrap()
        .dvt_ref_mv(100.0, 1.8)
        .unwrap();
    for (corner, years, dc) in [
        ("tt_025C_1v80_nbti10y_sp50", 10.0, false),
        ("tt_025C_1v80_nbti3y_sp50", 3.0, false),
        ("ss_100C_1v60_nbti10y_dc", 10.0, true),
    ] {
        for cell in [EINVN, NOR3] {
            let model = CellModel::from_subckt(read_subckt(&kit, cell).unwrap()).unwrap();
            let alphas = if dc {
                dc_stress_probabilities(&model)
            } else {
                stress_probabilities(&model, &BTreeMap::new(), 0.5).unwrap()
            };
            let shifts: BTreeMap<String, f64> = alphas
                .into_iter()
                .map(|(device, alpha)| (device, threshold_shift_mv(reference, alpha, years)))
                .collect();
            let rows = check(&written_with(cell, &shifts), cell, &hand(corner, cell)).unwrap();
            assert_all_pass(&rows, &format!("{corner} {cell}"));
        }
    }
}

#[test]
fn report_over_corners_and_cells() {
    let dir = common::run_dir("aged", "report");
    for corner in CORNERS {
        for cell in [EINVN, NOR3] {
            std::fs::create_dir_all(dir.join(corner)).unwrap();
            std::fs::write(dir.join(corner).join(format!("{cell}.sp")), written(corner, cell)).unwrap();
        }
    }
    let corners: Vec<String> = CORNERS.iter().map(|corner| corner.to_string()).collect();
    let cells = vec![EINVN.to_string(), NOR3.to_string()];
    let report = aged_netlists(&dir, &corners, &cells, &shifts_path()).unwrap();
    assert!(report.passed(), "{}", report.table());
    assert_eq!(report.rows.len(), 48);
    let table = report.table();
    assert_eq!(table.lines().filter(|line| line.contains("| pass |")).count(), 48);
    assert!(table.contains(
        "| tt_025C_1v80_nbti10y_sp50 | sky130_fd_sc_hd__einvn_1 | X0 | pmos | A_nbti0 on A | Vnbti0 | 42.460 | 42.460 |"
    ));

    // a missing file and a garbled one
    std::fs::remove_file(dir.join(CORNERS[1]).join(format!("{NOR3}.sp"))).unwrap();
    std::fs::write(
        dir.join(CORNERS[2]).join(format!("{EINVN}.sp")),
        ".subckt sky130_fd_sc_hd__einvn_1 A\n",
    )
    .unwrap();
    let report = aged_netlists(&dir, &corners, &cells, &shifts_path()).unwrap();
    assert!(!report.passed());
    assert_eq!(report.rows.len(), 36);
    let failures = report.failures();
    assert_eq!(failures.len(), 2, "{failures:?}");
    assert!(
        failures[0].starts_with(&format!("{} {NOR3}: cannot read", CORNERS[1])),
        "{}",
        failures[0]
    );
    assert!(
        failures[1].starts_with(&format!("{} {EINVN}: ", CORNERS[2])),
        "{}",
        failures[1]
    );
    assert!(report.table().contains("(fail)"));

    // a corner the table does not give
    let report = aged_netlists(&dir, &["tt_025C_1v80_nbti5y_sp50".to_string()], &cells, &shifts_path()).unwrap();
    assert!(!report.passed());
    assert!(report.failures()[0].contains("no corner"), "{:?}", report.failures());

    assert!(aged_netlists(&dir, &[], &cells, &shifts_path()).is_err());
    assert!(aged_netlists(&dir, &corners, &cells, &root("tests/cases/aged/checks/absent.toml")).is_err());
}

// planted faults of the writer, as text

#[test]
fn shift_on_nmos_instead_of_pmos_fails() {
    // each NMOS gate behind its own source and the PMOS lines as in the kit
    let kit = kit_text();
    let start = kit.find(&format!(".subckt {EINVN} ")).unwrap();
    let block = &kit[start..start + kit[start..].find(".ends").unwrap()];
    let mut text = String::new();
    let mut sources = String::new();
    for (index, line) in block.lines().enumerate() {
        let mut words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
        if words[0].starts_with('X') && line.contains("nfet") {
            let gate = words[2].clone();
            words[2] = format!("{gate}_nbti{index}");
            sources.push_str(&format!(
                "* {} nfet gate {gate}: 44.54 mV\nVnbti{index} {} {gate} DC 0.044540\n",
                words[0], words[2]
            ));
        }
        text.push_str(&words.join(" "));
        text.push('\n');
    }
    text.push_str(&sources);
    text.push_str(".ends\n");

    let rows = check_einvn(&text).unwrap();
    for row in &rows {
        assert!(!row.passed(), "{row:?}");
        let needle = if row.kind == Kind::Pmos {
            "with no source"
        } else {
            "sits on its gate"
        };
        assert!(row.problems.iter().any(|problem| problem.contains(needle)), "{row:?}");
    }
}

#[test]
fn flipped_sign_fails() {
    let text = einvn().replace(" DC 0.0", " DC -0.0");
    let rows = check_einvn(&text).unwrap();
    for row in rows.iter().filter(|row| row.kind == Kind::Pmos) {
        assert!(
            row.problems.iter().any(|problem| problem.contains("negative")),
            "{row:?}"
        );
        assert!(row.problems.iter().any(|problem| problem.contains("off")), "{row:?}");
    }
    assert_all_pass(
        &rows
            .iter()
            .filter(|row| row.kind == Kind::Nmos)
            .cloned()
            .collect::<Vec<_>>(),
        "NMOS",
    );
}

#[test]
fn exponent_one_half_fails() {
    let shifts: BTreeMap<String, f64> = [("X0", 0.375), ("X1", 0.5), ("X3", 0.5)]
        .map(|(device, alpha)| (device.to_string(), 50.0 * f64::sqrt(alpha)))
        .into();
    assert!((shifts["X0"] - 30.62).abs() < 0.01 && (shifts["X1"] - 35.36).abs() < 0.01);
    let rows = check_einvn(&written_with(EINVN, &shifts)).unwrap();
    for row in rows.iter().filter(|row| row.kind == Kind::Pmos) {
        assert!(row.difference_mv().unwrap() < -9.0, "{row:?}");
        assert!(!row.passed());
    }
}

// sources

#[test]
fn source_on_an_nmos_gate_fails() {
    let text = einvn();
    let x5 = line_of(&text, "X5 ").replace(" A Z ", " A_x5 Z ");
    let text = before_ends(&replace_line(&text, "X5 ", &x5), "* X5: 10.00 mV\nVx5 A_x5 A DC 0.01");
    let rows = assert_row_fails(&text, "X5", "sits on its gate");
    assert_all_pass(
        &rows.into_iter().filter(|row| row.device != "X5").collect::<Vec<_>>(),
        "others",
    );
}

#[test]
fn source_on_no_gate_is_refused() {
    assert_refused(
        &before_ends(&einvn(), "* X0: 1 mV\nVx TE_B VGND DC 0"),
        "on no gate net",
    );
}

#[test]
fn swapped_terminals_fail() {
    let text = replace_line(&einvn(), "Vnbti0 ", "Vnbti0 A A_nbti0 DC 0.042460");
    assert_row_fails(&text, "X0", "reversed");
    let text = replace_line(&einvn(), "Vnbti0 ", "Vnbti0 A_nbti0 TE_B DC 0.042460");
    assert_row_fails(&text, "X0", "joins A_nbti0 (+) and TE_B (-)");
}

#[test]
fn negative_value_fails() {
    let text = replace_line(&einvn(), "Vnbti1 ", "Vnbti1 TE_B_nbti1 TE_B DC -44.54m");
    assert_row_fails(&text, "X1", "negative");
}

#[test]
fn shift_just_past_the_bound_fails() {
    for step in [0.11, -0.11] {
        let shift = 42.46 + step;
        let text = with_shift(&einvn(), "Vnbti0", "X0", shift, shift);
        assert_row_fails(&text, "X0", "mV off (bound 0.1 mV)");
    }
}

#[test]
fn shift_just_within_the_bound_passes() {
    for step in [0.09, -0.09] {
        let shift = 42.46 + step;
        let rows = check_einvn(&with_shift(&einvn(), "Vnbti0", "X0", shift, shift)).unwrap();
        assert_all_pass(&rows, &format!("{step}"));
    }
}

#[test]
fn suffixes_and_bare_values_are_read() {
    let text = replace_line(&einvn(), "Vnbti0 ", "Vnbti0 A_nbti0 A DC 42.46m");
    let text = replace_line(&text, "Vnbti1 ", "Vnbti1 TE_B_nbti1 TE_B 44540u");
    assert_all_pass(&check_einvn(&text).unwrap(), "suffixes");
}

#[test]
fn garbled_value_fails() {
    for value in ["DC 0.04x", "PULSE(0 0.04 0 1n 1n 1n 2n)", "DC", "AC 1 DC 0.04"] {
        let text = replace_line(&einvn(), "Vnbti0 ", &format!("Vnbti0 A_nbti0 A {value}"));
        let outcome = check_einvn(&text);
        let failed = match &outcome {
            Ok(rows) => !rows.iter().find(|row| row.device == "X0").unwrap().passed(),
            Err(_) => true,
        };
        assert!(failed, "{value}: {outcome:?}");
    }
}

#[test]
fn missing_source_fails() {
    let text = remove_line(&remove_line(&einvn(), "Vnbti0 "), "* X0 ");
    assert_row_fails(&text, "X0", "no source joins gate net A_nbti0 to A");

    // the kit's line, with no source at all
    let text = einvn();
    let kit_x0 = line_of(&text, "X0 ").replace("A_nbti0", "A");
    let text = remove_line(&remove_line(&replace_line(&text, "X0 ", &kit_x0), "Vnbti0 "), "* X0 ");
    assert_row_fails(&text, "X0", "with no source");
}

#[test]
fn two_sources_on_one_gate_fail() {
    let text = before_ends(&einvn(), "* X0: 0 mV\nVextra A_nbti0 A DC 0");
    assert_row_fails(&text, "X0", "2 sources");
}

#[test]
fn shared_gate_net_fails() {
    let text = einvn();
    let x3 = line_of(&text, "X3 ").replace("TE_B_nbti2", "TE_B_nbti1");
    let text = remove_line(&remove_line(&replace_line(&text, "X3 ", &x3), "Vnbti2 "), "* X3 ");
    assert_row_fails(&text, "X1", "shared with X3");
    assert_row_fails(&text, "X3", "shared with X1");
}

#[test]
fn gate_on_a_kit_net_fails() {
    let text = einvn();
    let x0 = line_of(&text, "X0 ").replace("A_nbti0", "TE_B");
    let text = remove_line(&remove_line(&replace_line(&text, "X0 ", &x0), "Vnbti0 "), "* X0 ");
    assert_row_fails(&text, "X0", "a net of the kit's cell");
}

// elements and devices

#[test]
fn other_elements_are_refused() {
    for line in [
        "R1 Z VGND 1k",
        "r1 Z VGND 1k",
        "C1 Z VGND 1f",
        "E1 Z VGND A VGND 1",
        "I1 Z VGND 1u",
        "M9 Z A VGND VNB nfet",
    ] {
        assert_refused(
            &before_ends(&einvn(), line),
            "neither a device (X) nor a gate source (V)",
        );
    }
    assert_refused(
        &before_ends(&einvn(), ".param shift=0.04"),
        ".param inside the subcircuit",
    );
    assert_refused(
        &before_ends(&einvn(), "X9 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"),
        "X9 is not in the kit's",
    );
}

#[test]
fn dropped_device_fails() {
    assert_row_fails(&remove_line(&einvn(), "X2 "), "X2", "missing from the aged subcircuit");
}

#[test]
fn device_written_twice_is_refused() {
    let text = einvn();
    let x4 = line_of(&text, "X4 ").to_string();
    assert_refused(&before_ends(&text, &x4), "X4 is written twice");
}

#[test]
fn changed_devices_fail() {
    let text = einvn();
    for (start, from, to, device, needle) in [
        ("X1 ", "w=640000u", "w=650000u", "X1", "parameters are"),
        ("X1 ", "l=150000u", "l=150000u m=2", "X1", "parameters are"),
        ("X2 ", "X2 VGND", "X2 VPWR", "X2", "drain is VPWR"),
        ("X5 ", " Z VNB", " VGND VNB", "X5", "source is VGND"),
        ("X4 ", " VNB ", " VPB ", "X4", "body is VPB"),
        (
            "X0 ",
            "pfet_01v8_hvt",
            "pfet_01v8",
            "X0",
            "model is sky130_fd_pr__pfet_01v8,",
        ),
        ("X4 ", "TE_B VGND", "A VGND", "X4", "gate is on A"),
    ] {
        let line = line_of(&text, start).replace(from, to);
        assert_row_fails(&replace_line(&text, start, &line), device, needle);
    }
    assert_refused(
        &replace_line(&text, "X2 ", "X2 VGND a_27_47# a_286_47#"),
        "X2 has 2 nodes",
    );
}

#[test]
fn equal_sizes_in_other_spellings_pass() {
    let line = line_of(&einvn(), "X1 ").replace("w=640000u", "W = 0.64");
    assert_all_pass(
        &check_einvn(&replace_line(&einvn(), "X1 ", &line)).unwrap(),
        "w spelled 0.64",
    );
}

// comments

#[test]
fn comment_that_disagrees_fails() {
    for step in [0.11, -0.11] {
        let text = with_shift(&einvn(), "Vnbti1", "X1", 44.54, 44.54 + step);
        assert_row_fails(&text, "X1", "comment above source Vnbti1 gives");
    }
    for step in [0.09, -0.09] {
        let text = with_shift(&einvn(), "Vnbti1", "X1", 44.54, 44.54 + step);
        assert_all_pass(&check_einvn(&text).unwrap(), &format!("comment {step}"));
    }
}

#[test]
fn missing_or_wrong_comment_fails() {
    let text = einvn().replace("\nVnbti0 ", "\n\nVnbti0 ");
    assert_row_fails(&text, "X0", "no comment stands right above source Vnbti0");
    let text = replace_line(&einvn(), "* X0 ", "* X3 pfet gate A: 42.46 mV");
    assert_row_fails(&text, "X0", "does not name X0");
    let text = replace_line(&einvn(), "* X0 ", "* X0 pfet gate A");
    assert_row_fails(&text, "X0", "no shift in mV");
}

// reading

#[test]
fn continuations_case_and_inline_comments_are_read() {
    let mut text = String::from("* aged einvn_1 written by hand\n");
    for line in einvn().lines() {
        let line = if line.starts_with('X') || line.starts_with('V') {
            let (name, rest) = line.split_at(1);
            let lower = format!("{}{rest}", name.to_ascii_lowercase());
            match lower.rfind(' ') {
                Some(split) => format!("{} $ split\n+ {}", &lower[..split], &lower[split + 1..]),
                None => lower,
            }
        } else {
            line.to_string()
        };
        text.push_str(&line);
        text.push('\n');
    }
    let text = text.replace(" DC ", " dc ");
    assert!(text.contains("\n+ "));
    assert_all_pass(&check_einvn(&text).unwrap(), "rewritten");
}

#[test]
fn garbled_files_are_refused() {
    let text = einvn();
    assert_refused("", "no .subckt");
    assert_refused(&text.replace(".ends\n", ""), "has no .ends");
    assert_refused(&text.replace(" Z\n", "\n"), "ports");
    assert_refused(&format!("{text}{text}"), "2 subcircuits");
    assert_refused(&format!("{text}X9 a b c d e\n"), "stands after .ends");
    assert_refused(&format!(".include cells.sp\n{text}"), "stands outside the subcircuit");
    assert_refused(&format!("+ A\n{text}"), "a continuation with no line before it");
    assert_refused(&replace_line(&text, "Vnbti0 ", "Vnbti0 A_nbti0"), "garbled source");
    assert_refused(
        &text.replace(".subckt sky130_fd_sc_hd__einvn_1", ".subckt sky130_fd_sc_hd__einvp_1"),
        "not sky130_fd_sc_hd__einvn_1",
    );
}

#[test]
fn cell_missing_from_the_kit_is_refused() {
    let error = check(&einvn(), "sky130_fd_sc_hd__nokit", &BTreeMap::new()).unwrap_err();
    assert!(format!("{error:#}").contains("nokit"), "{error:#}");
}

// hand table

#[test]
fn device_missing_from_the_table_fails() {
    let mut expected = hand(TT_10Y, EINVN);
    expected.remove("X3");
    let rows = check(&einvn(), EINVN, &expected).unwrap();
    let x3 = rows.iter().find(|row| row.device == "X3").unwrap();
    assert!(
        x3.problems.iter().any(|problem| problem.contains("gives no shift")),
        "{x3:?}"
    );
}

#[test]
fn table_value_for_an_nmos_or_unknown_device_fails() {
    let mut expected = hand(TT_10Y, EINVN);
    expected.insert("X2".to_string(), 40.0);
    let rows = check(&einvn(), EINVN, &expected).unwrap();
    let x2 = rows.iter().find(|row| row.device == "X2").unwrap();
    assert!(
        x2.problems
            .iter()
            .any(|problem| problem.contains("an NMOS is not aged")),
        "{x2:?}"
    );

    let mut expected = hand(TT_10Y, EINVN);
    expected.insert("X9".to_string(), 40.0);
    let error = check(&einvn(), EINVN, &expected).unwrap_err();
    assert!(format!("{error:#}").contains("X9, which is not a device"), "{error:#}");
}

#[test]
fn shift_table_is_read_whole() {
    let table = read_shift_table(&shifts_path()).unwrap();
    assert_eq!(table.corners.len(), 5);
    assert_eq!(table.shifts("ss_100C_1v60_nbti10y_sp50_standby", "sky130_fd_sc_hd__nor2_1").unwrap()["X3"], 24.76);
    assert_eq!(table.shifts("ss_100C_1v60_nbti10y_sp50", "sky130_fd_sc_hd__nor2_1").unwrap()["X3"], 39.69);
    assert_eq!(table.shifts("tt_025C_1v80_nbti3y_sp50", NOR3).unwrap()["X4"], 28.93);
    assert_eq!(table.shifts("ss_100C_1v60_nbti10y_dc", EINVN).unwrap()["X0"], 50.0);
    assert!(
        table
            .shifts("ss_100C_1v60_nbti10y_sp50", "sky130_fd_sc_hd__nokit")
            .is_err()
    );
}

#[test]
fn missing_or_garbled_table_fails() {
    assert!(read_shift_table(&root("tests/cases/aged/checks/absent.toml")).is_err());
    let error = read_shift_table(&root("tests/cases/aged/checks/garbled_shifts.toml")).unwrap_err();
    assert!(format!("{error:#}").contains("X0 is not a number"), "{error:#}");

    let good = "[[corner]]\nname = \"c\"\ncell = { X0 = 42.46 }\n";
    assert!(parse_shift_table(good).is_ok());
    let variant = format!("{good}[[variant]]\nname = \"c_standby\"\ncell = {{ X0 = 27.8 }}\n");
    assert_eq!(parse_shift_table(&variant).unwrap().shifts("c_standby", "cell").unwrap()["X0"], 27.8);
    for text in [
        "",
        "[[corner]\n",
        "[[corner]]\ncell = { X0 = 42.46 }\n",
        "[[corner]]\nname = \"c\"\n",
        "[[corner]]\nname = \"c\"\ncell = 42.46\n",
        "[[corner]]\nname = \"c\"\ncell = {}\n",
        "[[corner]]\nname = \"c\"\ncell = { X0 = -1.0 }\n",
        "[[corner]]\nname = \"c\"\ncell = { X0 = nan }\n",
        "[[corner]]\nname = \"c\"\ncell = { X0 = 1.0, x0 = 2.0 }\n",
        "title = \"shifts\"\n[[corner]]\nname = \"c\"\ncell = { X0 = 42.46 }\n",
        "[[corner]]\nname = \"c\"\ncell = { X0 = 42.46 }\n[[corner]]\nname = \"c\"\ncell = { X0 = 42.46 }\n",
        "[[corner]]\nname = \"c\"\ncell = { X0 = 42.46 }\n[[variant]]\nname = \"c\"\ncell = { X0 = 27.8 }\n",
        "[[variant]]\nname = \"v\"\ncell = { X0 = 27.8 }\n",
        "variant = 1\n[[corner]]\nname = \"c\"\ncell = { X0 = 42.46 }\n",
    ] {
        assert!(parse_shift_table(text).is_err(), "{text}");
    }
}

// ageing direction

const SLEWS: [f64; 3] = [0.01, 0.5, 1.5];
const LOADS: [f64; 3] = [0.0005, 0.005, 0.05];

/// A sweep on a three-point kit grid whose side states give `delay` and 90% of it.
fn sweep(output_rises: bool, own_pf: f64, delay: &dyn Fn(f64, f64) -> f64) -> SweepResult {
    let grid_2: Vec<f64> = LOADS.iter().map(|load| load + own_pf).collect();
    let lattice_1 = lattice(&SLEWS);
    let lattice_2 = lattice(&grid_2);
    let values = |share: f64| -> Vec<Vec<f64>> {
        lattice_1
            .iter()
            .map(|slew| {
                lattice_2
                    .iter()
                    .map(|load| share * delay(*slew, load - own_pf))
                    .collect()
            })
            .collect()
    };
    let state = |high: bool, share: f64| StateResult {
        side: vec![("TE_B".to_string(), high)],
        delay: values(share),
        transition: values(2.0 * share),
        fixed_delay: vec![vec![0.0; 2]; 2],
        fixed_transition: vec![vec![0.0; 2]; 2],
    };
    let states = vec![state(false, 1.0), state(true, 0.9)];
    SweepResult {
        related_pin: "A".into(),
        output: "Z".into(),
        timing_type: "combinational".into(),
        timing_sense: "negative_unate".into(),
        output_rises,
        grid_1: SLEWS.to_vec(),
        grid_2,
        lattice_1,
        lattice_2,
        fixed_1: vec![0.2, 1.2],
        fixed_2: vec![0.002, 0.02],
        load_offset_pf: own_pf,
        states,
        deck: String::new(),
        deck_hash: String::new(),
        transients: 0,
    }
}

fn fresh_delay(slew: f64, load: f64) -> f64 {
    0.05 + 0.3 * slew + 4.0 * load
}

fn cell_result(
    corner: &str,
    own_pf: f64,
    rise: &dyn Fn(f64, f64) -> f64,
    fall: &dyn Fn(f64, f64) -> f64,
) -> CellResult {
    CellResult {
        cell: EINVN.into(),
        corner: corner.into(),
        generator: "test".into(),
        ngspice: "test".into(),
        run: "test".into(),
        function: "!A".into(),
        three_state: Some("TE_B".into()),
        inputs: vec!["A".into(), "TE_B".into()],
        output: "Z".into(),
        sweeps: vec![sweep(true, own_pf, rise), sweep(false, own_pf, fall)],
        capacitance: Vec::new(),
        disable: Vec::new(),
        ageing: None,
    }
}

fn fresh() -> CellResult {
    cell_result("ss_100C_1v60", 0.0021, &fresh_delay, &fresh_delay)
}

fn aged(rise: &dyn Fn(f64, f64) -> f64, fall: &dyn Fn(f64, f64) -> f64) -> CellResult {
    cell_result("ss_100C_1v60_nbti10y_sp50", 0.0023, rise, fall)
}

fn scaled(rise: f64, fall: f64) -> CellResult {
    aged(&move |s, c| rise * fresh_delay(s, c), &move |s, c| {
        fall * fresh_delay(s, c)
    })
}

#[test]
fn rise_growing_more_than_fall_passes() {
    let report = ageing_direction(&fresh(), &scaled(1.08, 1.02), "A").unwrap();
    assert!(report.passed(), "{}", report.table());
    assert_eq!(report.rows.len(), 9);
    let summary = report.summary().unwrap();
    assert_eq!((summary.points, summary.failed), (9, 0));
    assert!((summary.median_rise_change - 0.08).abs() < 1e-12);
    assert!((summary.median_fall_change - 0.02).abs() < 1e-12);
    assert!((summary.worst_margin - 0.06).abs() < 1e-12);
    assert!(report.line().ends_with("(pass)"), "{}", report.line());
}

#[test]
fn one_point_against_a_hand_calculation() {
    // fresh rise 0.200 ns and fall 0.150 ns, aged 0.216 ns and 0.153 ns: +8%, +2%, margin 6%
    let report = ageing_direction(
        &cell_result("ss_100C_1v60", 0.0021, &|_, _| 0.200, &|_, _| 0.150),
        &aged(&|_, _| 0.216, &|_, _| 0.153),
        "A",
    )
    .unwrap();
    let row = &report.rows[4];
    assert_eq!((row.slew_ns, row.fresh_rise_ns, row.aged_fall_ns), (0.5, 0.200, 0.153));
    assert!((row.load_pf - 0.005).abs() < 1e-15);
    assert!((row.rise_change - 0.08).abs() < 1e-12);
    assert!((row.fall_change - 0.02).abs() < 1e-12);
    assert!((row.margin() - 0.06).abs() < 1e-12);
}

#[test]
fn slowest_side_state_is_taken() {
    let report = ageing_direction(&fresh(), &scaled(1.08, 1.02), "A").unwrap();
    assert!((report.rows[0].fresh_rise_ns - fresh_delay(0.01, 0.0005)).abs() < 1e-12);
    assert!((report.rows[8].aged_fall_ns - 1.02 * fresh_delay(1.5, 0.05)).abs() < 1e-12);
}

#[test]
fn rise_change_equal_to_fall_change_fails() {
    let at = |s: f64, c: f64| s == 0.5 && (c - 0.005).abs() < 1e-12;
    let report = ageing_direction(
        &fresh(),
        &aged(&|s, c| 1.05 * fresh_delay(s, c), &|s, c| {
            (if at(s, c) { 1.05 } else { 1.04 }) * fresh_delay(s, c)
        }),
        "A",
    )
    .unwrap();
    assert!(!report.passed());
    let failed: Vec<usize> = (0..9).filter(|index| !report.rows[*index].passed()).collect();
    assert_eq!(failed, [4]);
    assert_eq!(report.rows[4].margin(), 0.0);
    assert_eq!(report.summary().unwrap().failed, 1);
}

#[test]
fn rise_change_of_zero_fails() {
    // the fresh own capacitance, so that both sweeps see bitwise the same loads
    let unchanged = cell_result("ss_100C_1v60_nbti10y_sp50", 0.0021, &fresh_delay, &|s, c| {
        0.97 * fresh_delay(s, c)
    });
    let report = ageing_direction(&fresh(), &unchanged, "A").unwrap();
    assert!(report.rows.iter().all(|row| !row.passed() && row.rise_change == 0.0));
    assert!(report.line().ends_with("(fail)"));

    let report = ageing_direction(&fresh(), &scaled(1.0 + 1e-9, 0.97), "A").unwrap();
    assert!(report.passed(), "{}", report.table());
}

#[test]
fn smallest_rise_change_and_worst_margin_in_both_orders() {
    for (slew, load, index) in [(0.01, 0.0005, 0), (1.5, 0.05, 8)] {
        let here = move |s: f64, c: f64| s == slew && (c - load).abs() < 1e-12;
        let report = ageing_direction(
            &fresh(),
            &aged(
                &move |s, c| (if here(s, c) { 1.03 } else { 1.06 }) * fresh_delay(s, c),
                &move |s, c| (if here(s, c) { 1.00 } else { 1.01 }) * fresh_delay(s, c),
            ),
            "A",
        )
        .unwrap();
        let summary = report.summary().unwrap();
        assert_eq!(summary.smallest_rise_at, index);
        assert!((summary.smallest_rise_change - 0.03).abs() < 1e-12);
        assert_eq!(summary.worst_margin_at, index);
        assert!((summary.worst_margin - 0.03).abs() < 1e-12);
        assert!((summary.median_rise_change - 0.06).abs() < 1e-12);
    }
}

#[test]
fn missing_sweep_fails() {
    let mut aged = scaled(1.08, 1.02);
    aged.sweeps.retain(|sweep| sweep.output_rises);
    let error = ageing_direction(&fresh(), &aged, "A").unwrap_err();
    assert!(
        format!("{error:#}").contains("no combinational sweep from A with the output falling"),
        "{error:#}"
    );
    assert!(ageing_direction(&fresh(), &scaled(1.08, 1.02), "TE_B").is_err());

    let mut twice = scaled(1.08, 1.02);
    twice.sweeps.push(twice.sweeps[0].clone());
    assert!(ageing_direction(&fresh(), &twice, "A").is_err());
}

#[test]
fn mismatched_grids_fail() {
    let mut slews = scaled(1.08, 1.02);
    slews.sweeps[1].grid_1[1] = 0.6;
    slews.sweeps[1].lattice_1 = lattice(&slews.sweeps[1].grid_1);
    let error = ageing_direction(&fresh(), &slews, "A").unwrap_err();
    assert!(format!("{error:#}").contains("grid"), "{error:#}");

    let mut loads = scaled(1.08, 1.02);
    loads.sweeps[0].load_offset_pf += 0.0001;
    assert!(ageing_direction(&fresh(), &loads, "A").is_err());

    let mut off_lattice = scaled(1.08, 1.02);
    off_lattice.sweeps[0].grid_1[1] = 0.55;
    assert!(ageing_direction(&fresh(), &off_lattice, "A").is_err());
}

#[test]
fn refusal_names_the_edge_of_its_sweep() {
    for (index, edge) in [(0, "rise"), (1, "fall")] {
        let place = format!("{EINVN} A to Z {edge} at ss_100C_1v60_nbti10y_sp50: ");

        let mut slews = scaled(1.08, 1.02);
        slews.sweeps[index].grid_1[1] = 0.6;
        slews.sweeps[index].lattice_1 = lattice(&slews.sweeps[index].grid_1);
        let error = format!("{:#}", ageing_direction(&fresh(), &slews, "A").unwrap_err());
        assert!(error.contains(&format!("{place}the grid is not that of the fresh rising sweep")), "{error}");

        let mut ragged = scaled(1.08, 1.02);
        ragged.sweeps[index].states[1].delay[2].pop();
        let error = format!("{:#}", ageing_direction(&fresh(), &ragged, "A").unwrap_err());
        assert!(error.contains(&format!("{place}a side state's values are not")), "{error}");
    }
}

#[test]
fn other_cell_or_corner_is_refused() {
    let mut other = scaled(1.08, 1.02);
    other.cell = NOR3.into();
    assert!(ageing_direction(&fresh(), &other, "A").is_err());

    for corner in ["tt_025C_1v80_nbti10y_sp50", "ss_100C_1v60", "ss_100C_1v60_sp50"] {
        let mut other = scaled(1.08, 1.02);
        other.corner = corner.into();
        assert!(ageing_direction(&fresh(), &other, "A").is_err(), "{corner}");
    }
}

#[test]
fn non_finite_values_are_refused() {
    let mut gap = scaled(1.08, 1.02);
    gap.sweeps[0].states[1].delay[8][0] = f64::NAN;
    assert!(ageing_direction(&fresh(), &gap, "A").is_err());

    let zero = cell_result("ss_100C_1v60", 0.0021, &|_, _| 0.0, &fresh_delay);
    assert!(ageing_direction(&zero, &scaled(1.08, 1.02), "A").is_err());

    let mut ragged = scaled(1.08, 1.02);
    ragged.sweeps[1].states[0].transition[3].pop();
    assert!(ageing_direction(&fresh(), &ragged, "A").is_err());
}

// ageing direction over several cells, through the command

const EINVP: &str = "sky130_fd_sc_hd__einvp_2";
const DIRECTION_CONFIG: &str = "tests/cases/aged/direction/config.toml";
const SS_AGED: &str = "ss_100C_1v60_nbti10y_sp50";

/// Writes fabricated results of each cell, fresh and aged, into a build folder.
fn direction_build(name: &str, cells: &[(&str, CellResult, CellResult)]) -> PathBuf {
    let build = common::run_dir("aged_direction", name);
    for (cell, fresh, aged) in cells {
        for (result, run) in [(fresh, "fresh-run"), (aged, "aged-run")] {
            let mut result = result.clone();
            result.cell = cell.to_string();
            result.run = run.to_string();
            characterise::save(&result, &build).unwrap();
        }
    }
    build
}

/// Runs the command on a build folder; the exit status, the report and the error output.
fn direction_command(build: &Path, cells: &[&str]) -> (bool, String, String) {
    let report = build.join("ageing_direction.md");
    let mut command = Command::new(env!("CARGO_BIN_EXE_scaledlib"));
    command.args(["check", "ageing-direction", "--config", DIRECTION_CONFIG, "--corner", SS_AGED]);
    for cell in cells {
        command.args(["--cell", cell]);
    }
    command.arg("--build").arg(build).arg("--report").arg(&report);
    let output = command.output().unwrap();
    let text = std::fs::read_to_string(&report).unwrap_or_default();
    (output.status.success(), text, String::from_utf8_lossy(&output.stderr).into_owned())
}

fn last_line(text: &str) -> &str {
    text.trim_end().lines().last().unwrap_or_default()
}

#[test]
fn several_cells_passing_pass() {
    let build = direction_build(
        "both_pass",
        &[(EINVN, fresh(), scaled(1.08, 1.02)), (EINVP, fresh(), scaled(1.05, 0.99))],
    );
    let (passed, report, error) = direction_command(&build, &[EINVN, &format!("{EINVP}:A")]);
    assert!(passed, "{error}\n{report}");
    assert!(report.starts_with(&format!("# Ageing direction at {SS_AGED} against ss_100C_1v60\n")), "{report}");
    assert!(report.contains("Generated by `scaledlib check ageing-direction`"), "{report}");
    assert!(report.contains("from the results of runs fresh-run, aged-run; do not edit."), "{report}");
    for cell in [EINVN, EINVP] {
        assert!(report.contains(&format!("## {cell} A\n")), "{report}");
        let results = characterise::results_path(&build, SS_AGED, cell);
        assert!(report.contains(&format!("{} (run aged-run)", results.display())), "{report}");
    }
    assert_eq!(report.matches("9 points, 0 failing").count(), 2, "{report}");
    assert_eq!(last_line(&report), "Verdict: pass, every grid point of 2 cells passes.");
}

#[test]
fn one_failing_cell_fails_the_run_in_either_order() {
    let passing = (EINVN, fresh(), scaled(1.08, 1.02));
    let failing = (EINVP, fresh(), scaled(1.02, 1.04));
    for (name, cells) in [("pass_first", [passing.clone(), failing.clone()]), ("fail_first", [failing, passing])] {
        let build = direction_build(name, &cells);
        let order: Vec<&str> = cells.iter().map(|(cell, _, _)| *cell).collect();
        let (passed, report, error) = direction_command(&build, &order);
        assert!(!passed, "{name}: {report}");
        let verdict = format!("Verdict: fail, {EINVP} A (9 of 9 points fail).");
        assert_eq!(last_line(&report), verdict, "{name}");
        assert!(error.contains(&verdict), "{name}: {error}");
        assert!(report.contains(&format!("{EINVN} A at {SS_AGED} against ss_100C_1v60: 9 points, 0 failing")), "{report}");
        assert!(report.contains(&format!("{EINVP} A at {SS_AGED} against ss_100C_1v60: 9 points, 9 failing")), "{report}");
        let first = report.find(&format!("## {}", order[0])).unwrap();
        assert!(first < report.find(&format!("## {}", order[1])).unwrap(), "{name}: cells out of order");
    }
}

#[test]
fn missing_or_garbled_results_fail_with_the_path_named() {
    let build = direction_build("missing", &[(EINVN, fresh(), scaled(1.08, 1.02)), (EINVP, fresh(), scaled(1.08, 1.02))]);
    let missing = characterise::results_path(&build, SS_AGED, EINVP);
    std::fs::remove_file(&missing).unwrap();
    let (passed, report, error) = direction_command(&build, &[EINVN, EINVP]);
    assert!(!passed, "{report}");
    let named = missing.display().to_string();
    assert!(report.contains("Not judged, so the cell fails: no results for") && report.contains(&named), "{report}");
    assert!(last_line(&report).starts_with(&format!("Verdict: fail, {EINVP} A (not judged: ")), "{report}");
    assert!(error.contains(&named), "{error}");
    assert!(report.contains(&format!("{EINVN} A at {SS_AGED} against ss_100C_1v60: 9 points, 0 failing")), "{report}");

    std::fs::write(&missing, "{ \"cell\": ").unwrap();
    let (passed, report, error) = direction_command(&build, &[EINVN, EINVP]);
    assert!(!passed && report.contains("garbled results") && error.contains(&named), "{error}\n{report}");
}

#[test]
fn report_figures_at_one_point_against_a_hand_calculation() {
    // at 0.5 ns and 5 fF: fresh rise 0.200 ns, aged 0.206 ns (+3.00%); fresh fall 0.150 ns, aged
    // 0.1515 ns (+1.00%); margin 2.00%. Elsewhere rise grows 6% and fall 1%, so the medians are 6% and 1%.
    let here = |s: f64, c: f64| s == 0.5 && (c - 0.005).abs() < 1e-12;
    let fresh_rise = move |s: f64, c: f64| if here(s, c) { 0.200 } else { fresh_delay(s, c) };
    let fresh_fall = move |s: f64, c: f64| if here(s, c) { 0.150 } else { fresh_delay(s, c) };
    let fresh = cell_result("ss_100C_1v60", 0.0021, &fresh_rise, &fresh_fall);
    let aged = aged(
        &move |s, c| if here(s, c) { 0.206 } else { 1.06 * fresh_delay(s, c) },
        &move |s, c| if here(s, c) { 0.1515 } else { 1.01 * fresh_delay(s, c) },
    );
    let build = direction_build("hand", &[(EINVN, fresh, aged)]);
    let run = direction_run(&build, SS_AGED, "ss_100C_1v60", &[EINVN.parse().unwrap()]);
    assert!(run.passed());
    let report = run.render();
    assert!(report.contains("| 0.5000 | 0.00500 | 0.20000 | 0.20600 | +3.00 | 0.15000 | 0.15150 | +1.00 | +2.00 | pass |"), "{report}");
    assert!(
        report.contains(
            "9 points, 0 failing, smallest rise change +3.00% at 0.5000 ns, 0.00500 pF, median rise change +6.00%, \
             median fall change +1.00%, worst margin +2.00% at 0.5000 ns, 0.00500 pF (pass)."
        ),
        "{report}"
    );
}

#[test]
fn cells_are_read_as_cell_or_cell_and_pin() {
    let read = |text: &str| text.parse::<CellPin>();
    assert_eq!(read(EINVN).unwrap(), CellPin { cell: EINVN.into(), pin: "A".into() });
    assert_eq!(read(&format!("{EINVP}:TE")).unwrap(), CellPin { cell: EINVP.into(), pin: "TE".into() });
    for bad in ["", ":A", &format!("{EINVN}:"), &format!("{EINVN}:A:B"), &format!("{EINVN} A"), "einvn_1:A-"] {
        assert!(read(bad).is_err(), "{bad}");
    }
}

#[test]
fn repeated_unconfigured_or_fresh_arguments_are_refused_and_clear_the_report() {
    let build = direction_build("refused", &[(EINVN, fresh(), scaled(1.08, 1.02))]);
    let report = build.join("ageing_direction.md");
    for cells in [vec![EINVN, EINVN], vec![EINVN, &format!("{EINVN}:A")], vec![NOR3]] {
        std::fs::write(&report, "an earlier report").unwrap();
        let (passed, text, error) = direction_command(&build, &cells);
        assert!(!passed && text.is_empty() && !report.exists(), "{cells:?}: {error}");
    }

    let output = Command::new(env!("CARGO_BIN_EXE_scaledlib"))
        .args(["check", "ageing-direction", "--config", DIRECTION_CONFIG, "--corner", "ss_100C_1v60", "--cell", EINVN])
        .arg("--build")
        .arg(&build)
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("corner ss_100C_1v60 is not aged"));
}

#[test]
fn sweeps_split_apart_are_compared_at_the_kit_grid() {
    // the four sweeps each split at other places, with values there that would fail every point
    let mut fresh_split = fresh();
    let mut aged_split = scaled(1.08, 1.02);
    let split = |sweep: &SweepResult, row: usize, column: usize| {
        let slew = 0.5 * (sweep.lattice_1[row - 1] + sweep.lattice_1[row]);
        let load = 0.5 * (sweep.lattice_2[column - 1] + sweep.lattice_2[column]);
        common::split_sweep(sweep.clone(), slew, load)
    };
    fresh_split.sweeps[0] = split(&fresh_split.sweeps[0], 3, 5);
    fresh_split.sweeps[1] = split(&fresh_split.sweeps[1], 6, 2);
    aged_split.sweeps[0] = split(&aged_split.sweeps[0], 7, 7);
    let report = ageing_direction(&fresh_split, &aged_split, "A").unwrap();
    assert!(report.passed(), "{}", report.table());
    let whole = ageing_direction(&fresh(), &scaled(1.08, 1.02), "A").unwrap();
    assert_eq!(report.table(), whole.table());
}
