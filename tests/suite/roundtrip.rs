use std::path::{Path, PathBuf};

use scaledlib::checks::roundtrip::{Arrival, CornerReport, PATHS, PathEnd, arrivals, compare, compare_corner, parse_arrivals};
use scaledlib::config::CELL_SET;
use scaledlib::liberty::{Group, Table, parse_str, round_trip};

use crate::common;

use common::tt;

fn run_dir(name: &str) -> PathBuf {
    common::run_dir("roundtrip", name)
}

fn end(label: &str) -> PathEnd {
    *PATHS.iter().find(|end| end.label() == label).unwrap_or_else(|| panic!("no path {label}"))
}

// output text

fn good_text() -> String {
    PATHS
        .iter()
        .enumerate()
        .map(|(k, end)| format!("arrival {} {} {} {} {:.9}\n", end.from, end.from_edge, end.to, end.to_edge, 0.25 + 0.0123 * k as f64))
        .collect()
}

#[test]
fn good_output_gives_every_path_in_order() {
    let arrivals = parse_arrivals(&good_text()).unwrap();
    assert_eq!(arrivals.len(), PATHS.len());
    for (arrival, end) in arrivals.iter().zip(PATHS) {
        assert_eq!(arrival.end, end);
    }
    assert_eq!(arrivals[1].text, "0.262300000");
    assert_eq!(arrivals[1].ns, 0.2623);
}

#[test]
fn output_in_another_order_is_read_in_path_order() {
    let reversed: String = good_text().lines().rev().map(|line| format!("{line}\n")).collect();
    assert_eq!(parse_arrivals(&reversed).unwrap(), parse_arrivals(&good_text()).unwrap());
}

#[test]
fn garbled_output_fails() {
    for (bad, good) in [
        ("0.262300000", "0.26230000x"),
        ("0.262300000", "0.2623e+00"),
        ("0.262300000", "-0.262300000"),
        ("0.262300000", "0.262300000 ns"),
        ("a fall y fall", "a fall y rise"),
        ("a fall y fall", "a fall z fall"),
        ("arrival a fall", "arival a fall"),
    ] {
        let text = good_text().replacen(bad, good, 1);
        assert_ne!(text, good_text());
        assert!(parse_arrivals(&text).is_err(), "{good} was read");
    }
}

#[test]
fn truncated_output_fails() {
    let text = good_text();
    let without_last = &text[..text.trim_end().rfind('\n').unwrap()];
    assert!(parse_arrivals(without_last).is_err());

    // cut inside the last number
    let cut = &text.trim_end()[..text.trim_end().len() - 3];
    assert!(parse_arrivals(cut).is_err());

    assert!(parse_arrivals("").is_err());
}

#[test]
fn output_with_a_warning_fails() {
    let mut lines: Vec<String> = good_text().lines().map(String::from).collect();
    lines.insert(
        5,
        "Warning 198: roundtrip.v line 20, module sky130_fd_sc_hd__nor3_1 not found. Creating black box for fourth.".to_string(),
    );
    assert!(parse_arrivals(&lines.join("\n")).is_err());
}

#[test]
fn output_with_a_repeated_line_fails() {
    let first = good_text().lines().next().unwrap().to_string();
    assert!(parse_arrivals(&format!("{}{first}\n", good_text())).is_err());

    // the same path twice with another value
    let other = first.replace("0.250000000", "0.260000000");
    assert!(parse_arrivals(&format!("{}{other}\n", good_text())).is_err());
}

// comparison

fn arrival(label: &str, text: &str) -> Arrival {
    Arrival { end: end(label), text: text.to_string(), ns: text.parse().unwrap() }
}

fn report(before: &[Arrival], after: &[Arrival]) -> CornerReport {
    CornerReport { file: "case.lib".into(), rows: compare(before, after).unwrap(), kit_seconds: 0.0, subset_seconds: 0.0 }
}

#[test]
fn equal_arrivals_pass() {
    let list = [arrival("a rise to y rise", "0.633393282"), arrival("d fall to y rise", "0.344345497")];
    let report = report(&list, &list);
    assert!(report.passed(), "{}", report.table());
    assert_eq!(report.differing().count(), 0);
}

#[test]
fn unequal_arrivals_fail_in_both_orders() {
    let low = [arrival("a rise to y rise", "0.633393282"), arrival("d fall to y rise", "0.344345497")];
    let high = [arrival("a rise to y rise", "0.633393282"), arrival("d fall to y rise", "0.688690994")];
    for (before, after) in [(&low, &high), (&high, &low)] {
        let report = report(before, after);
        assert!(!report.passed(), "{}", report.table());
        let differing: Vec<String> = report.differing().map(|row| row.end.label()).collect();
        assert_eq!(differing, ["d fall to y rise"]);
    }
}

#[test]
fn arrivals_a_last_digit_apart_fail() {
    let before = [arrival("sel fall to y fall", "0.305896919")];
    let after = [arrival("sel fall to y fall", "0.305896920")];
    assert!(!report(&before, &after).passed());
    assert!(!report(&after, &before).passed());
}

#[test]
fn a_missing_or_repeated_arrival_fails() {
    let two = [arrival("a rise to y rise", "0.633393282"), arrival("b rise to y rise", "0.369847070")];
    let one = [arrival("a rise to y rise", "0.633393282")];
    let other = [arrival("a rise to y rise", "0.633393282"), arrival("c rise to y rise", "0.369847070")];
    let twice = [arrival("a rise to y rise", "0.633393282"), arrival("a rise to y rise", "0.633393282")];

    assert!(compare(&two, &one).is_err());
    assert!(compare(&one, &two).is_err());
    assert!(compare(&two, &other).is_err());
    assert!(compare(&other, &two).is_err());
    assert!(compare(&twice, &two).is_err());
    assert!(compare(&two, &twice).is_err());
    assert!(compare(&[], &[]).is_err());
}

// netlist

#[test]
fn netlist_uses_every_cell_of_the_set() {
    let netlist = std::fs::read_to_string(common::root("tests/cases/roundtrip/roundtrip.v")).unwrap();
    for cell in CELL_SET {
        assert!(netlist.contains(&format!("{cell} ")), "{cell} is not instantiated");
    }
}

// OpenSTA at tt_025C_1v80

fn tt_subset() -> String {
    let kit = tt().kit_liberty().unwrap();
    let text = std::fs::read_to_string(&kit).unwrap();
    let cells: Vec<String> = CELL_SET.iter().map(|cell| cell.to_string()).collect();
    let trip = round_trip(&text, &kit.display().to_string(), &cells).unwrap();
    assert!(trip.difference.is_none());
    trip.written
}

fn write_lib(dir: &Path, text: &str) -> PathBuf {
    std::fs::create_dir_all(dir).unwrap();
    let path = dir.join("case.lib");
    std::fs::write(&path, text).unwrap();
    path
}

#[test]
fn kit_file_and_its_round_trip_give_equal_arrivals() {
    let kit = tt().kit_liberty().unwrap();
    let report = compare_corner(&kit, &run_dir("kit")).unwrap();
    assert!(report.passed(), "{}", report.table());
    assert_eq!(report.rows.len(), PATHS.len());
}

/// einvn_1 A to Z cell_rise of the written text, row 4 and column 4, which a falling `a` reads
/// at 0.1 ns and about 6.5 fF. Nudged by 1e-6 ns, ten steps of the kit's last digit.
fn nudge_einvn_cell_rise(text: &str) -> String {
    let cell = text.find("cell (\"sky130_fd_sc_hd__einvn_1\")").unwrap();
    let table = cell + text[cell..].find("cell_rise (").unwrap();
    let group_end = table + text[table..].find("timing_type").unwrap();
    let timing = &text[table..group_end];
    assert!(timing.contains("related_pin : \"A\""), "{timing}");
    assert!(text[group_end..].starts_with("timing_type : \"combinational\""));
    assert!(timing.contains("index_1(\"0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000,"), "{timing}");
    assert!(timing.contains("index_2(\"0.0024934000, 0.0031437900, 0.0046401800, 0.0080830500,"), "{timing}");

    let values = table + text[table..].find("values(").unwrap() + "values(".len();
    let values_end = values + text[values..].find(')').unwrap();
    let mut numbers = Vec::new();
    let mut start = None;
    for (offset, byte) in text[values..values_end].bytes().enumerate() {
        let in_number = byte.is_ascii_digit() || byte == b'.';
        match (in_number, start) {
            (true, None) => start = Some(values + offset),
            (false, Some(first)) => {
                numbers.push(first..values + offset);
                start = None;
            }
            _ => {}
        }
    }
    assert_eq!(numbers.len(), 49);
    let place = numbers[3 * 7 + 3].clone();
    let old: f64 = text[place.clone()].parse().unwrap();
    format!("{}{:.10}{}", &text[..place.start], old + 1e-6, &text[place.end..])
}

#[test]
fn a_changed_cell_rise_value_gives_a_differing_arrival() {
    let written = tt_subset();
    let nudged = nudge_einvn_cell_rise(&written);
    assert_ne!(nudged, written);
    assert!(parse_str(&nudged, "nudged").is_ok());

    let (written_dir, nudged_dir) = (run_dir("written"), run_dir("nudged"));
    let before = arrivals(&write_lib(&written_dir, &written), &written_dir).unwrap();
    let after = arrivals(&write_lib(&nudged_dir, &nudged), &nudged_dir).unwrap();
    let report = CornerReport { file: "nudged".into(), rows: compare(&before, &after).unwrap(), kit_seconds: 0.0, subset_seconds: 0.0 };
    assert!(!report.passed(), "{}", report.table());
    let differing: Vec<String> = report.differing().map(|row| row.end.label()).collect();
    assert_eq!(differing, ["a fall to y fall"], "{}", report.table());
}

// hand calculation of d fall to y rise

fn bilinear(table: &Table, slew: f64, load: f64) -> f64 {
    let at = |axis: &[f64], x: f64| {
        let k = axis.windows(2).position(|pair| pair[0] <= x && x <= pair[1]).expect("inside the grid");
        (k, (x - axis[k]) / (axis[k + 1] - axis[k]))
    };
    let (i, u) = at(&table.index_1, slew);
    let (j, v) = at(&table.index_2, load);
    let values = &table.values;
    (1.0 - u) * (1.0 - v) * values[i][j] + u * (1.0 - v) * values[i + 1][j] + (1.0 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1]
}

fn pin<'a>(library: &'a Group, cell: &str, pin: &str) -> &'a Group {
    library.group("cell", cell).unwrap().group("pin", pin).unwrap()
}

fn arc_table(library: &Group, cell: &str, output: &str, related: &str, name: &str) -> Table {
    let timing: Vec<&Group> = pin(library, cell, output)
        .groups("timing")
        .filter(|timing| timing.attr("related_pin").is_some_and(|value| value.text == related))
        .collect();
    assert_eq!(timing.len(), 1, "{cell} {related} to {output}");
    Table::from_group(timing[0].groups(name).next().unwrap()).unwrap()
}

#[test]
fn arrival_of_d_falling_against_a_hand_calculation() {
    let written = tt_subset();
    let library = parse_str(&written, "tt subset").unwrap();
    let dir = run_dir("hand");
    let found = arrivals(&write_lib(&dir, &written), &dir).unwrap();
    let sta = found.iter().find(|arrival| arrival.end == end("d fall to y rise")).unwrap();

    // d falls at 0.1 ns, mux2i_1 Y rises into ebufn_8 A, ebufn_8 Z rises into 10 fF and its own pin
    let mux = "sky130_fd_sc_hd__mux2i_1";
    let buffer = "sky130_fd_sc_hd__ebufn_8";
    let inner_load = pin(&library, buffer, "A").number("rise_capacitance").unwrap();
    let outer_load = 0.01 + pin(&library, buffer, "Z").number("capacitance").unwrap();
    let mux_delay = bilinear(&arc_table(&library, mux, "Y", "A1", "cell_rise"), 0.1, inner_load);
    let mux_slew = bilinear(&arc_table(&library, mux, "Y", "A1", "rise_transition"), 0.1, inner_load);
    let buffer_delay = bilinear(&arc_table(&library, buffer, "Z", "A", "cell_rise"), mux_slew, outer_load);
    let hand = mux_delay + buffer_delay;

    assert!((sta.ns - hand).abs() < 1e-6, "OpenSTA {} ns, hand calculation {hand:.9} ns", sta.text);
}

// runs that can't be compared

#[test]
fn a_library_without_one_of_the_cells_fails() {
    let kit = tt().kit_liberty().unwrap();
    let text = std::fs::read_to_string(&kit).unwrap();
    let cells: Vec<String> = CELL_SET.iter().filter(|cell| !cell.ends_with("mux2i_1")).map(|cell| cell.to_string()).collect();
    let trip = round_trip(&text, "tt", &cells).unwrap();
    let dir = run_dir("five_cells");
    let error = arrivals(&write_lib(&dir, &trip.written), &dir).unwrap_err();
    assert!(format!("{error:#}").contains("mux2i_1"), "{error:#}");
}

#[test]
fn a_garbled_library_fails() {
    let written = tt_subset();
    let cut = &written[..written.len() / 2];
    let dir = run_dir("garbled");
    assert!(arrivals(&write_lib(&dir, cut), &dir).is_err());
}

#[test]
fn a_missing_library_fails() {
    let dir = run_dir("missing");
    assert!(arrivals(&dir.join("nokit.lib"), &dir).is_err());
    assert!(compare_corner(&dir.join("nokit.lib"), &dir).is_err());
}
