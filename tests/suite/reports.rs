use std::path::{Path, PathBuf};
use std::process::Command;

use clap::Args as _;
use scaledlib::ageing::AgeingTable;
use scaledlib::checks::reports::{
    Judged, Kind, LibraryCell, Outcome, ReportRow, Stamp, Tally, check_merged_reports, check_reports, clear, finish, judge_report, library_corner, parse, read_library,
    sha256_hex, worst_index,
};
use scaledlib::checks::path::{PathReport, PathRow, judge_path, path_case};
use scaledlib::config::Config;

const BIN: &str = env!("CARGO_BIN_EXE_scaledlib");
const TT_LIB: &str = "scaledlib_hd__tt_025C_1v80.lib";
const TT_SHA: &str = "dae4521a89cbf61a22a6432f7847c604f12636f3ac2810fd198bdfe2822f6093";
const EINVN: &str = "sky130_fd_sc_hd__einvn_1";
const NOR3: &str = "sky130_fd_sc_hd__nor3_1";

fn root(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("reports").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// A copy of the consistent case, libraries in lib/ and reports in results/.
fn case_copy(name: &str) -> PathBuf {
    let dir = scratch(name);
    for folder in ["lib", "results"] {
        std::fs::create_dir_all(dir.join(folder)).unwrap();
        for entry in std::fs::read_dir(root("tests/cases/reports").join(folder)).unwrap() {
            let entry = entry.unwrap();
            std::fs::copy(entry.path(), dir.join(folder).join(entry.file_name())).unwrap();
        }
    }
    dir
}

fn edit(path: &Path, from: &str, to: &str) {
    let text = std::fs::read_to_string(path).unwrap();
    assert!(text.contains(from), "{} holds no '{from}'", path.display());
    std::fs::write(path, text.replacen(from, to, 1)).unwrap();
}

/// The libraries of `lib` against the reports in `results`, at the configured corners and ageing table.
fn checked(lib: &Path, results: &Path) -> anyhow::Result<Vec<ReportRow>> {
    let config = Config::load(&root("config/sky130hd.toml")).unwrap();
    let table = AgeingTable::load(&root("config/ageing.toml")).unwrap();
    check_reports(lib, results, &config, &table)
}

/// The problems found, as (report, problem).
fn problems(dir: &Path) -> Vec<(String, String)> {
    checked(&dir.join("lib"), &dir.join("results"))
        .unwrap()
        .into_iter()
        .filter_map(|row| row.problem.map(|problem| (row.report, problem)))
        .collect()
}

fn only_problem(dir: &Path, report: &str) -> String {
    let found = problems(dir);
    let [(name, problem)] = found.as_slice() else {
        panic!("expected one problem, with {report}, found {found:?}");
    };
    assert_eq!(name, report);
    problem.clone()
}

// the consistent case

#[test]
fn committed_case_hashes_are_those_of_its_libraries() {
    let library = read_library(&root("tests/cases/reports/lib").join(TT_LIB)).unwrap();
    assert_eq!(library.sha256, TT_SHA);
    assert_eq!(library.file, TT_LIB);
    let cells: Vec<(&str, bool)> = library.cells.iter().map(|cell| (cell.name.as_str(), cell.three_state)).collect();
    assert_eq!(cells, [(EINVN, true), (NOR3, false)]);
}

#[test]
fn consistent_set_passes() {
    let dir = root("tests/cases/reports");
    let rows = checked(&dir.join("lib"), &dir.join("results")).unwrap();
    let names: Vec<&str> = rows.iter().map(|row| row.report.as_str()).collect();
    assert_eq!(
        names,
        [
            "nbti_ attributes",
            "capacitance.ss_100C_1v60.md",
            "timed_path.ss_100C_1v60.md",
            "midpoints.ss_100C_1v60.md",
            "nbti_ attributes",
            "three_state.tt_025C_1v80.md",
            "disable_second.tt_025C_1v80.md",
            "capacitance.tt_025C_1v80.md",
            "timed_path.tt_025C_1v80.md",
            "midpoints.tt_025C_1v80.md"
        ]
    );
    assert!(rows.iter().all(|row| row.problem.is_none()), "{rows:?}");

    // neither library holds the path's mux2i_1 and ebufn_8, so the table says why it has no timed path
    let skipped: Vec<&str> = rows.iter().filter_map(|row| row.not_required.as_deref()).collect();
    assert_eq!(skipped.len(), 2, "{rows:?}");
    assert!(skipped.iter().all(|reason| reason.contains("sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__ebufn_8")), "{skipped:?}");
    let table = scaledlib::checks::reports::table(&rows);
    assert!(table.contains("| timed_path.tt_025C_1v80.md | not required: the library holds no sky130_fd_sc_hd__mux2i_1"), "{table}");
}

#[test]
fn consistent_set_passes_on_the_command_line() {
    let dir = root("tests/cases/reports");
    let output = Command::new(BIN)
        .args(["check", "reports", "--lib"])
        .arg(dir.join("lib"))
        .arg("--reports")
        .arg(dir.join("results"))
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
}

// each way a report fails

#[test]
fn missing_report_fails() {
    let dir = case_copy("missing");
    std::fs::remove_file(dir.join("results/disable_second.tt_025C_1v80.md")).unwrap();
    assert_eq!(only_problem(&dir, "disable_second.tt_025C_1v80.md"), "missing");

    // the command line fails too, naming the report
    let output = Command::new(BIN)
        .args(["check", "reports", "--lib"])
        .arg(dir.join("lib"))
        .arg("--reports")
        .arg(dir.join("results"))
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("disable_second.tt_025C_1v80.md: missing"));
}

#[test]
fn capacitance_report_is_needed_without_a_three_state_cell() {
    let dir = case_copy("missing_capacitance");
    std::fs::remove_file(dir.join("results/capacitance.ss_100C_1v60.md")).unwrap();
    assert_eq!(only_problem(&dir, "capacitance.ss_100C_1v60.md"), "missing");
}

#[test]
fn hash_differing_in_one_character_is_stale() {
    let dir = case_copy("stale_hash");
    let report = dir.join("results/three_state.tt_025C_1v80.md");
    let last = &TT_SHA[63..];
    assert_eq!(last, "3");
    edit(&report, TT_SHA, &format!("{}4", &TT_SHA[..63]));
    assert!(only_problem(&dir, "three_state.tt_025C_1v80.md").starts_with("stale:"));

    // and the first character
    let dir = case_copy("stale_hash_first");
    edit(&dir.join("results/capacitance.tt_025C_1v80.md"), TT_SHA, &format!("c{}", &TT_SHA[1..]));
    assert!(only_problem(&dir, "capacitance.tt_025C_1v80.md").starts_with("stale:"));
}

#[test]
fn library_changed_after_its_reports_makes_them_stale() {
    let dir = case_copy("stale_library");
    edit(&dir.join("lib").join(TT_LIB), "area : 6.25;", "area : 6.26;");
    let found = problems(&dir);
    assert_eq!(found.len(), 4, "{found:?}");
    assert!(found.iter().all(|(name, problem)| name.ends_with(".tt_025C_1v80.md") && problem.starts_with("stale:")), "{found:?}");
}

#[test]
fn failing_report_fails() {
    for (word, name) in [("miss", "miss"), ("fail", "fail")] {
        let dir = case_copy(&format!("failing_{name}"));
        edit(&dir.join("results/disable_second.tt_025C_1v80.md"), "result: pass,", &format!("result: {word},"));
        assert!(only_problem(&dir, "disable_second.tt_025C_1v80.md").starts_with("did not pass:"));
    }
}

#[test]
fn garbled_reports_fail() {
    let library_line = format!("library: {TT_LIB}, sha256 {TT_SHA}");
    let cases: [(&str, String); 11] = [
        ("no library line", String::new()),
        ("two library lines", format!("{library_line}\n\n{library_line}")),
        ("no sha256", format!("library: {TT_LIB}")),
        ("short sha256", format!("library: {TT_LIB}, sha256 {}", &TT_SHA[..63])),
        ("long sha256", format!("library: {TT_LIB}, sha256 {TT_SHA}0")),
        ("upper-case sha256", format!("library: {TT_LIB}, sha256 {}", TT_SHA.to_uppercase())),
        ("not hex", format!("library: {TT_LIB}, sha256 {}g", &TT_SHA[..63])),
        ("a path for the library", format!("library: lib/{TT_LIB}, sha256 {TT_SHA}")),
        ("no file name", format!("library: , sha256 {TT_SHA}")),
        ("a word before the hash", format!("library: {TT_LIB}, sha256 of {TT_SHA}")),
        ("a spaced file name", format!("library: a {TT_LIB}, sha256 {TT_SHA}")),
    ];
    for (case, replacement) in cases {
        let dir = case_copy("garbled");
        edit(&dir.join("results/three_state.tt_025C_1v80.md"), &library_line, &replacement);
        let problem = only_problem(&dir, "three_state.tt_025C_1v80.md");
        assert!(problem.starts_with("garbled:"), "{case}: {problem}");
    }

    let other_lines = [
        ("no cells line", format!("cells: {EINVN}"), String::new()),
        ("an empty cell name", format!("cells: {EINVN}"), format!("cells: {EINVN}, ")),
        ("a cell named twice", format!("cells: {EINVN}"), format!("cells: {EINVN}, {EINVN}")),
        ("no result line", "result: pass,".to_string(), "outcome: pass,".to_string()),
        ("an unknown result", "result: pass,".to_string(), "result: passed,".to_string()),
        ("two result lines", "result: pass,".to_string(), "result: pass, once\n\nresult: pass,".to_string()),
    ];
    for (case, from, to) in other_lines {
        let dir = case_copy("garbled_other");
        edit(&dir.join("results/three_state.tt_025C_1v80.md"), &from, &to);
        let problem = only_problem(&dir, "three_state.tt_025C_1v80.md");
        assert!(problem.starts_with("garbled:"), "{case}: {problem}");
    }

    // an empty file and one that is not text
    for (case, bytes) in [("empty", Vec::new()), ("binary", vec![0xff, 0xfe, 0x00, 0x41])] {
        let dir = case_copy("garbled_file");
        std::fs::write(dir.join("results/capacitance.ss_100C_1v60.md"), bytes).unwrap();
        let problem = only_problem(&dir, "capacitance.ss_100C_1v60.md");
        assert!(problem.starts_with("garbled:"), "{case}: {problem}");
    }
}

#[test]
fn report_of_a_library_not_in_the_folder_fails() {
    // a corner with no library
    let dir = case_copy("foreign_corner");
    let text = std::fs::read_to_string(dir.join("results/capacitance.ss_100C_1v60.md")).unwrap();
    std::fs::write(dir.join("results/capacitance.ff_n40C_1v95.md"), text.replace("ss_100C_1v60", "ff_n40C_1v95")).unwrap();
    assert!(only_problem(&dir, "capacitance.ff_n40C_1v95.md").contains("does not hold"));

    // a library removed after its reports were written
    let dir = case_copy("removed_library");
    std::fs::remove_file(dir.join("lib/scaledlib_hd__ss_100C_1v60.lib")).unwrap();
    let found = problems(&dir);
    let names: Vec<&str> = found.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(names, ["capacitance.ss_100C_1v60.md", "midpoints.ss_100C_1v60.md"], "{found:?}");
    assert!(found.iter().all(|(_, problem)| problem.contains("does not hold")), "{found:?}");

    // a report of one corner naming another corner's library
    let dir = case_copy("other_library");
    edit(
        &dir.join("results/capacitance.ss_100C_1v60.md"),
        "library: scaledlib_hd__ss_100C_1v60.lib",
        "library: scaledlib_hd__ff_n40C_1v95.lib",
    );
    let problem = only_problem(&dir, "capacitance.ss_100C_1v60.md");
    assert!(problem.starts_with("names scaledlib_hd__ff_n40C_1v95.lib"), "{problem}");
}

#[test]
fn report_must_name_every_cell_of_its_kind_and_no_other() {
    // a cell of the library left out
    let dir = case_copy("unjudged_cell");
    edit(&dir.join("results/capacitance.tt_025C_1v80.md"), &format!("cells: {EINVN}, {NOR3}"), &format!("cells: {EINVN}"));
    assert_eq!(only_problem(&dir, "capacitance.tt_025C_1v80.md"), format!("does not judge {NOR3}"));

    // a cell that the library does not hold
    let dir = case_copy("foreign_cell");
    edit(&dir.join("results/capacitance.ss_100C_1v60.md"), &format!("cells: {NOR3}"), &format!("cells: {NOR3}, {EINVN}"));
    assert!(only_problem(&dir, "capacitance.ss_100C_1v60.md").starts_with(&format!("names {EINVN}")));

    // a plain gate named by a three-state report
    let dir = case_copy("plain_in_three_state");
    edit(&dir.join("results/three_state.tt_025C_1v80.md"), &format!("cells: {EINVN}"), &format!("cells: {EINVN}, {NOR3}"));
    let problem = only_problem(&dir, "three_state.tt_025C_1v80.md");
    assert!(problem.contains("not a three-state cell"), "{problem}");

    // a three-state report of a library without a three-state cell is judged like any other
    let dir = case_copy("unneeded_three_state");
    let text = std::fs::read_to_string(dir.join("results/capacitance.ss_100C_1v60.md"))
        .unwrap()
        .replace(&Kind::Capacitance.title_line("ss_100C_1v60"), &Kind::ThreeState.title_line("ss_100C_1v60"))
        .replace("`scaledlib check capacitance`", "`scaledlib check three-state`");
    std::fs::write(dir.join("results/three_state.ss_100C_1v60.md"), text).unwrap();
    let problem = only_problem(&dir, "three_state.ss_100C_1v60.md");
    assert!(problem.contains("not a three-state cell"), "{problem}");
}

// the kind and corner of a report

#[test]
fn report_of_another_kind_fails() {
    // the disable report copied over the three-state report of its corner
    let dir = case_copy("disable_as_three_state");
    std::fs::copy(dir.join("results/disable_second.tt_025C_1v80.md"), dir.join("results/three_state.tt_025C_1v80.md")).unwrap();
    let problem = only_problem(&dir, "three_state.tt_025C_1v80.md");
    assert!(problem.starts_with("not a three-state report of its corner: the title is '# Second simulation"), "{problem}");

    // a title of its kind over the line of another command
    let dir = case_copy("other_command");
    edit(&dir.join("results/three_state.tt_025C_1v80.md"), "`scaledlib check three-state`", "`scaledlib check disable`");
    let problem = only_problem(&dir, "three_state.tt_025C_1v80.md");
    assert!(problem.contains("generated by `scaledlib check disable`"), "{problem}");

    // no generating line, or two
    let dir = case_copy("no_command");
    edit(&dir.join("results/three_state.tt_025C_1v80.md"), "Generated by `scaledlib check three-state`", "Made by `scaledlib check three-state`");
    assert!(only_problem(&dir, "three_state.tt_025C_1v80.md").contains("0 'Generated by"));
    let dir = case_copy("two_commands");
    let report = dir.join("results/three_state.tt_025C_1v80.md");
    let line = std::fs::read_to_string(&report).unwrap().lines().nth(2).unwrap().to_string();
    edit(&report, &line, &format!("{line}\n\n{line}"));
    assert!(only_problem(&dir, "three_state.tt_025C_1v80.md").contains("2 'Generated by"));
}

#[test]
fn report_titled_with_another_corner_fails() {
    let dir = case_copy("other_corner_title");
    edit(&dir.join("results/capacitance.tt_025C_1v80.md"), "RC charging at tt_025C_1v80", "RC charging at ss_100C_1v60");
    let problem = only_problem(&dir, "capacitance.tt_025C_1v80.md");
    assert!(problem.contains("not '# Pin capacitance against RC charging at tt_025C_1v80'"), "{problem}");

    // the title of an aged corner in the report of its fresh corner
    let dir = case_copy("aged_corner_title");
    edit(&dir.join("results/capacitance.tt_025C_1v80.md"), "RC charging at tt_025C_1v80", "RC charging at tt_025C_1v80_nbti10y_sp50");
    assert!(only_problem(&dir, "capacitance.tt_025C_1v80.md").starts_with("not a capacitance report"));
}

#[test]
fn capacitance_report_over_every_report_of_a_three_state_library_fails() {
    // the tt library without its plain gate holds three-state cells alone, so the capacitance
    // report names the same cells as the other three would
    let dir = case_copy("capacitance_as_every_kind");
    let lib = dir.join("lib").join(TT_LIB);
    let text = std::fs::read_to_string(&lib).unwrap();
    let start = text.find("    cell (\"sky130_fd_sc_hd__nor3_1\")").unwrap();
    let end = text[start..].find("\n    }\n").unwrap() + start + "\n    }\n".len();
    std::fs::write(&lib, format!("{}{}", &text[..start], &text[end..])).unwrap();
    let library = read_library(&lib).unwrap();
    assert!(library.cells.iter().all(|cell| cell.three_state));

    let capacitance = std::fs::read_to_string(dir.join("results/capacitance.tt_025C_1v80.md")).unwrap();
    let nor3 = capacitance.find(&format!("## {NOR3}")).unwrap();
    let capacitance = capacitance[..nor3]
        .replace(TT_SHA, &library.sha256)
        .replace(&format!("cells: {EINVN}, {NOR3}"), &format!("cells: {EINVN}"));
    for kind in [Kind::ThreeState, Kind::Disable, Kind::Capacitance, Kind::Midpoints] {
        std::fs::write(dir.join("results").join(kind.file_name("tt_025C_1v80")), &capacitance).unwrap();
    }
    let mut found = problems(&dir);
    found.sort();
    let names: Vec<&str> = found.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(names, ["disable_second.tt_025C_1v80.md", "midpoints.tt_025C_1v80.md", "three_state.tt_025C_1v80.md"], "{found:?}");
    assert!(found.iter().all(|(_, problem)| problem.contains("the title is '# Pin capacitance")), "{found:?}");
}

// the body of a report

/// The one problem after `change` rewrote one report of a copy of the consistent case.
fn forged(name: &str, report: &str, change: impl Fn(&str) -> String) -> String {
    let dir = case_copy(name);
    let path = dir.join("results").join(report);
    let text = std::fs::read_to_string(&path).unwrap();
    let changed = change(&text);
    assert_ne!(changed, text, "{name} changed nothing");
    std::fs::write(&path, changed).unwrap();
    only_problem(&dir, report)
}

const DISABLE: &str = "disable_second.tt_025C_1v80.md";
const FALL_ROW: &str = "| 111.40 | 111.40 | 111.40 | +0.00 | +0.00 | +0.00 | +0.00 | pass |";

#[test]
fn pass_kept_over_a_missed_row_fails() {
    // a row of +45% whose result column reads miss
    let problem = forged("row_miss", DISABLE, |text| text.replace(FALL_ROW, "| 161.53 | 111.40 | 111.40 | +50.13 | +45.00 | +0.00 | +0.00 | miss |"));
    assert!(problem.starts_with("body does not pass: the table row") && problem.ends_with("reads miss"), "{problem}");

    // the same with the separator spaced or the result column renamed
    for (from, to) in [("|---|---|", "| --- | :---: |"), ("| result |", "| verdict |")] {
        let problem = forged("row_miss_form", DISABLE, |text| {
            text.replace(FALL_ROW, "| 161.53 | 111.40 | 111.40 | +50.13 | +45.00 | +0.00 | +0.00 | miss |").replacen(from, to, 1)
        });
        assert!(problem.ends_with("reads miss"), "{from}: {problem}");
    }
    let problem = forged("row_fail_spaced", DISABLE, |text| text.replace(FALL_ROW, &FALL_ROW.replace("| pass |", "| fail |")).replacen("|---|---|", "| --- | --- |", 1));
    assert!(problem.ends_with("reads fail in its result column"), "{problem}");

    // a miss line below the table
    let problem = forged("line_miss", DISABLE, |text| format!("{text}miss: library TE_B to Z, 1 to Z (cell_fall) at 0.01 ns is 161.53 ps\n"));
    assert!(problem.contains("a line reads 'miss: library"), "{problem}");

    // the three-state table has no result column, and its misses are written as miss lines
    let problem = forged("three_state_miss", "three_state.tt_025C_1v80.md", |text| {
        text.replace("| +1.00 | +0.50 |", "| +45.00 | +22.50 |") + "miss: sky130_fd_sc_hd__einvn_1 A to Z combinational cell_rise grid at 0.12000 ns, 0.010000 pF: +45.00%\n"
    });
    assert!(problem.contains("a line reads 'miss:"), "{problem}");

    // a capacitance row that misses
    let problem = forged("capacitance_miss", "capacitance.ss_100C_1v60.md", |text| text.replace("| 0.50 | pass |", "| 45.00 | miss |"));
    assert!(problem.ends_with("reads miss"), "{problem}");
}

#[test]
#[ignore = "miss: check reports reads the verdicts of a report, not its figures, so a row edited to +45% that keeps pass in its result column, or a three-state row (no result column) edited with no miss line, still passes"]
fn figure_edited_under_a_kept_verdict_fails() {
    let problem = forged("figure_only", DISABLE, |text| text.replace(FALL_ROW, "| 161.53 | 111.40 | 111.40 | +50.13 | +45.00 | +0.00 | +0.00 | pass |"));
    assert!(problem.contains("+45.00"), "{problem}");
    let problem = forged("three_state_figure_only", "three_state.tt_025C_1v80.md", |text| text.replace("| +1.00 | +0.50 |", "| +45.00 | +22.50 |"));
    assert!(problem.contains("+45.00"), "{problem}");
}

#[test]
fn garbled_result_column_fails() {
    for (case, row) in [
        ("a word other than pass", FALL_ROW.replace("| pass |", "| passed |")),
        ("an empty result", FALL_ROW.replace("| pass |", "|  |")),
        ("a column too few", FALL_ROW.replace("| +0.00 | pass |", "| pass |")),
        ("a column too many", FALL_ROW.replace("| pass |", "| pass | pass |")),
        ("an open row", FALL_ROW.trim_end_matches(" |").to_string()),
    ] {
        let problem = forged("garbled_row", DISABLE, |text| text.replace(FALL_ROW, &row));
        assert!(problem.starts_with("body does not pass: the table row"), "{case}: {problem}");
    }
}

#[test]
fn cell_not_judged_in_its_section_fails() {
    let problem = forged("not_judged", "capacitance.tt_025C_1v80.md", |text| {
        let start = text.find(&format!("## {NOR3}")).unwrap();
        format!("{}## {NOR3}\n\nNot judged: no results for {NOR3}\n", &text[..start])
    });
    assert!(problem.contains("a line says a cell was not judged"), "{problem}");
}

#[test]
fn sections_must_match_the_cells_line() {
    // a cell's section deleted
    let problem = forged("section_deleted", "capacitance.tt_025C_1v80.md", |text| {
        let start = text.find(&format!("## {NOR3}")).unwrap();
        text[..start].to_string()
    });
    assert_eq!(problem, format!("body does not pass: cell {NOR3} has 0 '## {NOR3}' sections, not one"));

    // a section twice
    let problem = forged("section_twice", "capacitance.ss_100C_1v60.md", |text| {
        let start = text.find(&format!("## {NOR3}")).unwrap();
        format!("{text}\n{}", &text[start..])
    });
    assert!(problem.contains("has 2"), "{problem}");

    // a section of a cell that the cells line does not name
    let problem = forged("section_foreign", DISABLE, |text| format!("{text}\n## sky130_fd_sc_hd__ebufn_8\n\nTestbench none.\n"));
    assert!(problem.contains("section '## sky130_fd_sc_hd__ebufn_8' is of no cell on the cells line"), "{problem}");

    // the sections above the stamp lines are not the body
    let problem = forged("section_above", DISABLE, |text| {
        let start = text.find(&format!("## {EINVN}")).unwrap();
        let (title, stamp) = text[..start].split_once('\n').unwrap();
        format!("{title}\n\n{}\n{stamp}", &text[start..])
    });
    assert!(problem.contains(&format!("cell {EINVN} has 0")), "{problem}");
}

// libraries given as links

#[cfg(unix)]
#[test]
fn linked_library_is_judged() {
    let dir = case_copy("linked_library");
    let elsewhere = dir.join("elsewhere");
    std::fs::create_dir_all(&elsewhere).unwrap();
    std::fs::copy(dir.join("lib/scaledlib_hd__ss_100C_1v60.lib"), elsewhere.join("ff.lib")).unwrap();
    std::os::unix::fs::symlink(elsewhere.join("ff.lib"), dir.join("lib/scaledlib_hd__ff_n40C_1v95.lib")).unwrap();
    let found = problems(&dir);
    assert_eq!(found, [("capacitance.ff_n40C_1v95.md".to_string(), "missing".to_string()), ("midpoints.ff_n40C_1v95.md".to_string(), "missing".to_string())]);

    // a link that points to nothing cannot be judged
    std::fs::remove_file(elsewhere.join("ff.lib")).unwrap();
    let error = format!("{:#}", checked(&dir.join("lib"), &dir.join("results")).unwrap_err());
    assert!(error.contains("scaledlib_hd__ff_n40C_1v95.lib"), "{error}");
}

#[cfg(unix)]
#[test]
fn linked_report_is_read() {
    let dir = case_copy("linked_report");
    let report = dir.join("results/capacitance.ss_100C_1v60.md");
    std::fs::rename(&report, dir.join("capacitance.md")).unwrap();
    std::os::unix::fs::symlink(dir.join("capacitance.md"), &report).unwrap();
    assert!(problems(&dir).is_empty(), "{:?}", problems(&dir));

    // the linked report of a corner with no library is found too
    std::os::unix::fs::symlink(dir.join("capacitance.md"), dir.join("results/capacitance.ff_n40C_1v95.md")).unwrap();
    assert!(only_problem(&dir, "capacitance.ff_n40C_1v95.md").contains("does not hold"));
}

// the committed product

/// doc/results with the timed path report of every corner written again by `check path --report`
/// on the committed library, as make libs writes it, since the committed ones carry no stamp yet.
#[test]
fn committed_reports_stand_for_the_committed_libraries() {
    let dir = scratch("committed");
    let results = dir.join("results");
    std::fs::create_dir_all(&results).unwrap();
    for entry in std::fs::read_dir(root("doc/results")).unwrap() {
        let entry = entry.unwrap();
        std::fs::copy(entry.path(), results.join(entry.file_name())).unwrap();
    }

    let build = dir.join("build");
    let config = Config::load(&root("config/sky130hd.toml")).unwrap();
    for corner in &config.corners {
        let name = corner.name.as_str();
        if corner.is_aged() {
            let output = run_check(&["netlist", "--corner", name, "--build", build.to_str().unwrap()]);
            assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        }
        let lib = root(&format!("lib/scaledlib_hd__{name}.lib"));
        let report = results.join(Kind::TimedPath.file_name(name));
        let output = run_check(&[
            "check", "path", "--corner", name, "--lib", lib.to_str().unwrap(), "--build", build.to_str().unwrap(), "--report", report.to_str().unwrap(),
        ]);
        assert!(output.status.success(), "{name}: {}", String::from_utf8_lossy(&output.stderr));

        let text = std::fs::read_to_string(&report).unwrap();
        let parsed = parse(&text).unwrap();
        println!("{name}: {}", parsed.result);
        assert!(text.starts_with(&format!("# Timed path against ngspice at {name}\n\nGenerated by `scaledlib check path`; do not edit.")), "{text}");
        assert_eq!(parsed.library, format!("scaledlib_hd__{name}.lib"));
        assert_eq!(parsed.sha256, sha256_hex(&std::fs::read(&lib).unwrap()));
        assert_eq!(parsed.cells, PATH_CELLS);
        assert_eq!(parsed.outcome, Outcome::Pass, "{text}");
    }

    let rows = checked(&root("lib"), &results).unwrap();
    let table = scaledlib::checks::reports::table(&rows);
    assert_eq!(rows.iter().filter(|row| row.report.starts_with("timed_path.")).count(), 7, "{table}");
    assert_eq!(rows.iter().filter(|row| row.report == "nbti_ attributes").count(), 7, "{table}");
    assert!(rows.iter().all(|row| row.problem.is_none() && row.not_required.is_none()), "{table}");
}

// the timed path report

const PATH_CELLS: [&str; 4] = [EINVN, NOR3, "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__ebufn_8"];

fn path_report(rise_pct: f64, fall_pct: f64) -> PathReport {
    let row = |edge: &str, error_pct: f64| PathRow {
        input_edge: edge.into(),
        output_edge: edge.into(),
        sta_ns: 0.4 * (1.0 + error_pct / 100.0),
        spice_ns: 0.4,
        error_pct,
    };
    judge_path(vec![row("rise", rise_pct), row("fall", fall_pct)], "tt_025C_1v80", path_case().unwrap())
}

/// The committed tt library with the four reports of doc/results that judge it, and a timed
/// path report of it written from hand figures.
fn path_case_copy(name: &str, report: &PathReport) -> PathBuf {
    let dir = scratch(name);
    std::fs::create_dir_all(dir.join("lib")).unwrap();
    std::fs::create_dir_all(dir.join("results")).unwrap();
    let lib = dir.join("lib").join(TT_LIB);
    std::fs::copy(root("lib").join(TT_LIB), &lib).unwrap();
    for kind in [Kind::ThreeState, Kind::Disable, Kind::Capacitance, Kind::Midpoints] {
        let file = kind.file_name("tt_025C_1v80");
        std::fs::copy(root("doc/results").join(&file), dir.join("results").join(&file)).unwrap();
    }
    let library = read_library(&lib).unwrap();
    let cells = PATH_CELLS.map(String::from);
    let text = report.stamp(&library, &cells, false).render().unwrap();
    std::fs::write(dir.join("results").join(TIMED_PATH), text).unwrap();
    dir
}

const TIMED_PATH: &str = "timed_path.tt_025C_1v80.md";

#[test]
fn path_report_stamp_and_verdict() {
    let library = read_library(&root("lib").join(TT_LIB)).unwrap();
    let cells = PATH_CELLS.map(String::from);
    for (rise, fall, edge) in [(1.5, 2.5, "fall"), (2.5, 1.5, "rise")] {
        let text = path_report(rise, fall).stamp(&library, &cells, false).render().unwrap();
        let parsed = parse(&text).unwrap();
        assert_eq!((parsed.library.as_str(), parsed.sha256.as_str()), (TT_LIB, library.sha256.as_str()));
        assert_eq!(parsed.cells, PATH_CELLS);
        assert_eq!(parsed.outcome, Outcome::Pass);
        assert_eq!(parsed.result, format!("pass, worst 2.50% on the {edge} input edge, against a bound of 10%"));
        assert!(text.starts_with("# Timed path against ngspice at tt_025C_1v80\n\nGenerated by `scaledlib check path`; do not edit. "), "{text}");
        assert!(text.contains("on the kit's subcircuits") && text.contains("| buffer | sky130_fd_sc_hd__ebufn_8 | A (n4) | Z (out) |"), "{text}");
        assert!(text.contains("| tt_025C_1v80 | rise | rise | 0.4060 | 0.4000 | 1.50 | pass |") || rise != 1.5, "{text}");
    }

    // just past the bound is a miss, written and then failed; a figure that is not a number fails
    let dir = scratch("path_miss");
    let report = dir.join(TIMED_PATH);
    let missed = path_report(10.01, 2.0);
    assert_eq!(missed.outcome(), Outcome::Miss);
    assert!(finish(&missed.stamp(&library, &cells, false), Some(&report)).is_err());
    let text = std::fs::read_to_string(&report).unwrap();
    assert!(text.contains("\nresult: miss, worst 10.01% on the rise input edge, against a bound of 10%\n"), "{text}");
    assert!(text.contains("| 10.01 | miss |"), "{text}");
    assert_eq!(path_report(9.99, 2.0).outcome(), Outcome::Pass);
    assert_eq!(path_report(2.0, f64::NAN).outcome(), Outcome::Fail);
    assert!(path_report(2.0, f64::NAN).result().contains("fall input edge gives no error"));
}

#[test]
fn good_timed_path_report_passes() {
    let dir = path_case_copy("path_good", &path_report(1.0, 2.0));
    let rows = checked(&dir.join("lib"), &dir.join("results")).unwrap();
    let names: Vec<&str> = rows.iter().map(|row| row.report.as_str()).collect();
    assert!(names.contains(&TIMED_PATH), "{names:?}");
    assert!(rows.iter().all(|row| row.problem.is_none() && row.not_required.is_none()), "{rows:?}");
}

#[test]
fn missing_timed_path_report_fails() {
    let dir = path_case_copy("path_missing", &path_report(1.0, 2.0));
    std::fs::remove_file(dir.join("results").join(TIMED_PATH)).unwrap();
    assert_eq!(only_problem(&dir, TIMED_PATH), "missing");
}

#[test]
fn stale_timed_path_report_fails() {
    let dir = path_case_copy("path_stale", &path_report(1.0, 2.0));
    let report = dir.join("results").join(TIMED_PATH);
    let library = read_library(&dir.join("lib").join(TT_LIB)).unwrap();
    let last = library.sha256.chars().last().unwrap();
    let other = if last == '0' { '1' } else { '0' };
    let stale = format!("{}{other}", &library.sha256[..63]);
    edit(&report, &library.sha256, &stale);
    assert!(only_problem(&dir, TIMED_PATH).starts_with("stale"));
}

#[test]
fn missed_or_forged_timed_path_report_fails() {
    let dir = path_case_copy("path_missed", &path_report(10.01, 2.0));
    assert!(only_problem(&dir, TIMED_PATH).starts_with("did not pass"));

    // a row that misses under a result line that passes, another command, another corner, a cell left off
    let forgeries = [
        ("| 1.00 | pass |", "| 1.00 | miss |", "body does not pass"),
        ("`scaledlib check path`", "`scaledlib check capacitance`", "not a path report"),
        ("ngspice at tt_025C_1v80", "ngspice at ss_100C_1v60", "not a path report"),
        (", sky130_fd_sc_hd__ebufn_8\n", "\n", "does not judge sky130_fd_sc_hd__ebufn_8"),
    ];
    for (index, (from, to, problem)) in forgeries.into_iter().enumerate() {
        let dir = path_case_copy(&format!("path_forged_{index}"), &path_report(1.0, 2.0));
        edit(&dir.join("results").join(TIMED_PATH), from, to);
        let found = only_problem(&dir, TIMED_PATH);
        assert!(found.starts_with(problem) || found.contains(problem), "{to}: {found}");
    }
}

#[test]
fn library_of_another_ageing_fails_check_reports() {
    let dir = case_copy("other_ageing");
    let ten_years = std::fs::read_to_string(root("lib/scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib")).unwrap();
    let renamed = ten_years.replacen("scaledlib_hd__tt_025C_1v80_nbti10y_sp50\")", "scaledlib_hd__tt_025C_1v80_nbti3y_sp50\")", 1);
    assert_ne!(renamed, ten_years);
    std::fs::write(dir.join("lib/scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib"), renamed).unwrap();
    let found = problems(&dir);
    let ageing: Vec<&String> = found.iter().filter(|(report, _)| report == "nbti_ attributes").map(|(_, problem)| problem).collect();
    let [problem] = ageing.as_slice() else { panic!("{found:?}") };
    assert!(problem.contains("cell sky130_fd_sc_hd__einvn_1: nbti_years is 10.00000000, and corner tt_025C_1v80_nbti3y_sp50 is aged 3 years"), "{problem}");

    // the same on the command line, and a missing ageing table stops it
    let command = |more: &[&str]| {
        Command::new(BIN).args(["check", "reports", "--lib"]).arg(dir.join("lib")).arg("--reports").arg(dir.join("results")).args(more).output().unwrap()
    };
    let output = command(&[]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("nbti_ attributes: scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib does not carry"));
    let output = command(&["--ageing", "tests/cases/nokit/ageing.toml"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("tests/cases/nokit/ageing.toml"), "{}", String::from_utf8_lossy(&output.stderr));
}

#[test]
fn missing_or_empty_folders_fail() {
    let dir = case_copy("folders");
    assert!(checked(&dir.join("nothing"), &dir.join("results")).is_err());
    assert!(checked(&dir.join("lib"), &dir.join("nothing")).is_err());
    std::fs::create_dir_all(dir.join("empty")).unwrap();
    assert!(checked(&dir.join("empty"), &dir.join("results")).is_err());

    // a library that cannot be read as Liberty
    edit(&dir.join("lib").join(TT_LIB), "cell (\"sky130_fd_sc_hd__nor3_1\") {", "cell (\"sky130_fd_sc_hd__nor3_1\") ");
    let error = format!("{:#}", checked(&dir.join("lib"), &dir.join("results")).unwrap_err());
    assert!(error.contains(TT_LIB), "{error}");
}

// hashing and the file names

#[test]
fn sha256_of_abc() {
    // FIPS 180-2, appendix B.1
    assert_eq!(sha256_hex(b"abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    assert_eq!(sha256_hex(b""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}

#[test]
fn corner_of_a_library_file_name() {
    assert_eq!(library_corner("scaledlib_hd__tt_025C_1v80.lib"), Some("tt_025C_1v80"));
    assert_eq!(library_corner("scaledlib_hd__ss_100C_1v60_nbti10y_sp50.lib"), Some("ss_100C_1v60_nbti10y_sp50"));
    assert_eq!(library_corner("scaledlib_hd__.lib"), None);
    assert_eq!(library_corner("sky130_fd_sc_hd__tt_025C_1v80.lib"), None);
    assert_eq!(library_corner("scaledlib_hd__tt_025C_1v80.lib.bak"), None);
}

// picking the worst and the cells

#[test]
fn worst_in_both_orders() {
    assert_eq!(worst_index(&[0.2, 0.9]), Some(1));
    assert_eq!(worst_index(&[0.9, 0.2]), Some(0));
    assert_eq!(worst_index(&[0.5, 1.01, 0.99]), Some(1));
    assert_eq!(worst_index(&[0.99, 0.5, 1.01]), Some(2));
    assert_eq!(worst_index(&[]), None);
}

#[test]
fn a_figure_not_judged_is_the_worst() {
    assert_eq!(worst_index(&[5.0, f64::NAN, 0.1]), Some(1));
    assert_eq!(worst_index(&[f64::NAN, 5.0]), Some(0));
}

fn capacitance_pin(pin: &str, liberty_ff: f64, rc_ff: f64) -> scaledlib::checks::capacitance::CapacitanceReport {
    use scaledlib::checks::capacitance::{CapacitanceRow, Written, judge_capacitance};
    let row = |edge: &str| CapacitanceRow {
        cell: EINVN.into(),
        pin: pin.into(),
        edge: edge.into(),
        state: "TE_B=0".into(),
        liberty_ff,
        rc_ff,
        error_pct: (liberty_ff - rc_ff).abs() / rc_ff * 100.0,
    };
    let pf = liberty_ff * 1e-3;
    judge_capacitance(vec![row("rise"), row("fall")], Vec::new(), Written::new(pin, pf, pf, pf))
}

#[test]
fn capacitance_worst_pin_in_both_orders() {
    use scaledlib::checks::capacitance::worst_of_cell;
    let small = || capacitance_pin("A", 2.04, 2.0);
    let large = || capacitance_pin("Z", 1.62, 1.5);
    for pins in [[small(), large()], [large(), small()]] {
        let (ratio, worst) = worst_of_cell(&pins);
        assert!((ratio - 0.8).abs() < 1e-9, "{ratio}");
        assert!(worst.starts_with("Z rise at TE_B=0: 8.00%"), "{worst}");
    }

    // just past the bound, and no pin at all
    let (ratio, _) = worst_of_cell(&[capacitance_pin("A", 2.2002, 2.0)]);
    assert!(ratio > 1.0);
    assert!(worst_of_cell(&[]).0.is_nan());
}

fn second_row(output_rises: bool, delay_ns: f64, second_ns: f64) -> scaledlib::characterise::disable::SecondRow {
    scaledlib::characterise::disable::SecondRow {
        bench: if output_rises { "rise".into() } else { "fall".into() },
        output_rises,
        slew_ns: 0.01,
        delay_ns,
        second_ns,
        on_resistance_ohm: 5000.0,
        second_on_ohm: 5000.0,
        second_resistor_ohm: 100000.0,
        second_settled_v: 0.07,
    }
}

fn disable_row(output_rises: bool, library_ns: f64, delay_ns: f64, second_ns: f64) -> scaledlib::checks::disable::DisableRow {
    scaledlib::checks::disable::DisableRow {
        related_pin: "TE_B".into(),
        output: "Z".into(),
        second: second_row(output_rises, delay_ns, second_ns),
        library_ns,
    }
}

#[test]
fn disable_worst_edge_in_both_orders() {
    use scaledlib::checks::disable::worst_row;
    // 1 ps over 100 ps uses a fifth of its 5 ps, 1.5 ps over 10 ps three quarters of the 2 ps floor
    let rise = disable_row(true, 0.1, 0.101, 0.1);
    let fall = disable_row(false, 0.01, 0.0115, 0.01);
    for rows in [vec![rise.clone(), fall.clone()], vec![fall, rise]] {
        let (ratio, worst) = worst_row(&rows);
        assert!((ratio - 0.75).abs() < 1e-9, "{ratio}");
        assert!(worst.starts_with("sweep TE_B to Z, 1 to Z (cell_fall)"), "{worst}");
    }
    assert!(worst_row(&[]).0.is_nan());
}

#[test]
fn disable_worst_of_library_and_sweep_in_both_orders() {
    use scaledlib::checks::disable::worst_row;
    // the library 3 ps off 100 ps uses 0.6 of its 5 ps, the sweep 2 ps off 0.4
    let library_worse = disable_row(true, 0.103, 0.102, 0.1);
    let (ratio, worst) = worst_row(std::slice::from_ref(&library_worse));
    assert!((ratio - 0.6).abs() < 1e-9 && worst.starts_with("library TE_B to Z, 0 to Z (cell_rise) at 0.01 ns: 103.00 ps"), "{ratio} {worst}");
    let sweep_worse = disable_row(false, 0.102, 0.097, 0.1);
    for rows in [vec![library_worse.clone(), sweep_worse.clone()], vec![sweep_worse, library_worse]] {
        let (ratio, worst) = worst_row(&rows);
        assert!((ratio - 0.6).abs() < 1e-9, "{ratio}");
        assert!(worst.starts_with("sweep TE_B to Z, 1 to Z (cell_fall) at 0.01 ns: 97.00 ps"), "{worst}");
    }
}

fn judged() -> Judged {
    Judged {
        file: TT_LIB.into(),
        sha256: TT_SHA.into(),
        text: String::new(),
        cells: vec![
            LibraryCell { name: NOR3.into(), three_state: false },
            LibraryCell { name: EINVN.into(), three_state: true },
            LibraryCell { name: "sky130_fd_sc_hd__ebufn_8".into(), three_state: true },
        ],
    }
}

#[test]
fn cells_default_to_every_cell_of_the_kind() {
    let library = judged();
    assert_eq!(library.pick_cells(Kind::ThreeState, &[]).unwrap(), [EINVN, "sky130_fd_sc_hd__ebufn_8"]);
    assert_eq!(library.pick_cells(Kind::Disable, &[]).unwrap(), [EINVN, "sky130_fd_sc_hd__ebufn_8"]);
    assert_eq!(library.pick_cells(Kind::Capacitance, &[]).unwrap(), [NOR3, EINVN, "sky130_fd_sc_hd__ebufn_8"]);
    assert_eq!(library.pick_cells(Kind::ThreeState, &[EINVN.into()]).unwrap(), [EINVN]);
    assert_eq!(library.pick_cells(Kind::Capacitance, &[NOR3.into()]).unwrap(), [NOR3]);
}

#[test]
fn cells_outside_the_library_or_kind_are_refused() {
    let library = judged();
    assert!(library.pick_cells(Kind::ThreeState, &[NOR3.into()]).is_err());
    assert!(library.pick_cells(Kind::Disable, &[NOR3.into()]).is_err());
    assert!(library.pick_cells(Kind::Capacitance, &["sky130_fd_sc_hd__einvp_2".into()]).is_err());
    assert!(library.pick_cells(Kind::ThreeState, &[EINVN.into(), EINVN.into()]).is_err());
    let plain = Judged { cells: vec![LibraryCell { name: NOR3.into(), three_state: false }], ..judged() };
    assert!(plain.pick_cells(Kind::ThreeState, &[]).is_err());
}

#[test]
fn library_must_be_named_after_the_corner() {
    let library = judged();
    assert!(library.check_corner("tt_025C_1v80").is_ok());
    assert!(library.check_corner("ss_100C_1v60").is_err());
    assert!(library.check_corner("tt_025C_1v80_nbti10y_sp50").is_err());
}

// the tally and the written report

#[test]
fn tally_outcome_and_worst() {
    let mut tally = Tally::default();
    assert_eq!(tally.outcome(), Outcome::Fail, "nothing judged is no pass");
    tally.judged(EINVN, 0.4, "A to Z cell_rise: +2.00%".into(), true, "table one");
    tally.judged("sky130_fd_sc_hd__ebufn_8", 0.7, "TE_B to Z cell_fall: -3.50%".into(), true, "table two");
    assert_eq!(tally.outcome(), Outcome::Pass);
    assert_eq!(tally.result(), "worst sky130_fd_sc_hd__ebufn_8 TE_B to Z cell_fall: -3.50%");
    tally.judged(NOR3, 1.2, "A to Y cell_rise: +6.00%".into(), false, "table three");
    assert_eq!(tally.outcome(), Outcome::Miss);
    assert!(tally.result().starts_with(&format!("worst {NOR3}")));
    tally.not_judged("sky130_fd_sc_hd__einvp_2", &anyhow::anyhow!("no testbench"));
    assert_eq!(tally.outcome(), Outcome::Fail);
    assert!(tally.result().starts_with("sky130_fd_sc_hd__einvp_2 could not be judged; of the others, worst"));
    assert!(tally.body.contains("## sky130_fd_sc_hd__einvp_2\n\nNot judged: no testbench"));
}

fn stamp<'a>(library: &'a Judged, cells: &'a [String], outcome: Outcome, body: &str) -> Stamp<'a> {
    Stamp {
        kind: Kind::ThreeState,
        corner: "tt_025C_1v80",
        library,
        cells,
        outcome,
        result: "worst A to Z cell_rise: +1.00%".into(),
        method: "Compared with the testbench.".into(),
        body: body.into(),
    }
}

#[test]
fn written_report_reads_back() {
    let library = judged();
    let cells = vec![EINVN.to_string()];
    let body = format!("## {EINVN}\n\n| a | b |\nresult: pass, from an error message\nlibrary: x.lib, sha256 0");
    let text = stamp(&library, &cells, Outcome::Pass, &body).render().unwrap();
    let parsed = parse(&text).unwrap();
    assert_eq!(parsed.library, TT_LIB);
    assert_eq!(parsed.sha256, TT_SHA);
    assert_eq!(parsed.cells, [EINVN]);
    assert_eq!(parsed.outcome, Outcome::Pass);
    assert_eq!(parsed.result, "pass, worst A to Z cell_rise: +1.00%");
    assert_eq!(text.lines().filter(|line| line.starts_with("library:")).count(), 1, "{text}");
    assert!(text.starts_with("# Three-state tables against the hand-written testbenches at tt_025C_1v80\n"));
    assert!(text.contains("\n    result: pass, from an error message\n"));

    // the written form is the one the check of the committed reports reads
    let one = Judged { cells: vec![LibraryCell { name: EINVN.into(), three_state: true }], ..judged() };
    assert_eq!(judge_report(&text, Kind::ThreeState, &one), None);
    let missed = stamp(&library, &cells, Outcome::Miss, &body).render().unwrap();
    assert!(judge_report(&missed, Kind::ThreeState, &one).is_some_and(|problem| problem.starts_with("did not pass")));
    assert!(stamp(&library, &[], Outcome::Pass, "").render().is_err());
}

#[test]
fn missed_report_is_written_and_fails() {
    let dir = scratch("finish");
    let library = judged();
    let cells = vec![EINVN.to_string()];
    let path = dir.join("three_state.tt_025C_1v80.md");
    assert!(finish(&stamp(&library, &cells, Outcome::Miss, "miss: a row"), Some(&path)).is_err());
    let text = std::fs::read_to_string(&path).unwrap();
    assert!(text.contains("result: miss, worst") && text.contains("miss: a row"), "{text}");
    assert!(finish(&stamp(&library, &cells, Outcome::Fail, ""), Some(&path)).is_err());
    assert!(finish(&stamp(&library, &cells, Outcome::Pass, ""), Some(&path)).is_ok());
    assert!(std::fs::read_to_string(&path).unwrap().contains("result: pass, worst"));

    // an earlier report goes before a check starts
    clear(Some(&path)).unwrap();
    assert!(!path.exists());
    clear(Some(&path)).unwrap();
    clear(None).unwrap();
}

// the command lines of the checks

fn check_commands() -> Vec<(&'static str, clap::Command)> {
    use scaledlib::checks::*;
    let command = |name: &'static str| clap::Command::new(name);
    vec![
        ("three-state", threestate::Args::augment_args(command("three-state"))),
        ("capacitance", capacitance::Args::augment_args(command("capacitance"))),
        ("disable", disable::Args::augment_args(command("disable"))),
        ("reports", reports::Args::augment_args(command("reports"))),
        ("fixed-points", fixed_points::Args::augment_args(command("fixed-points"))),
        ("path", path::Args::augment_args(command("path"))),
        ("aged-reference", aged_reference::Args::augment_args(command("aged-reference"))),
        ("aged-netlists", aged::NetlistArgs::augment_args(command("aged-netlists"))),
        ("ageing-direction", aged::DirectionArgs::augment_args(command("ageing-direction"))),
        ("roundtrip-arrivals", roundtrip::Args::augment_args(command("roundtrip-arrivals"))),
        ("map", map::Args::augment_args(command("map"))),
        ("pending", pending::Args::augment_args(command("pending"))),
    ]
}

#[test]
fn every_check_option_is_described_and_none_is_idle() {
    for (name, command) in check_commands() {
        let ids: Vec<String> = command.get_arguments().map(|argument| argument.get_id().to_string()).collect();
        for argument in command.get_arguments() {
            let help = argument.get_help().map(|help| help.to_string()).unwrap_or_default();
            assert!(!help.trim().is_empty(), "{name} --{} has no description", argument.get_id());
        }
        // the checks that judge a library read the ageing table, and no other check takes it
        let judges = ["three-state", "capacitance", "disable", "reports", "fixed-points", "path"].contains(&name);
        assert_eq!(ids.iter().any(|id| id == "ageing"), judges, "{name} and --ageing");
        for idle in ["k", "run", "jobs"] {
            assert!(!ids.iter().any(|id| id == idle), "{name} takes --{idle}");
        }
        assert!(!(ids.iter().any(|id| id == "cell") && ids.iter().any(|id| id == "cells")), "{name} takes both --cell and --cells");
    }
}

#[test]
fn checks_of_a_library_take_cells_and_a_report() {
    for (name, command) in check_commands().into_iter().filter(|(name, _)| ["three-state", "capacitance", "disable"].contains(name)) {
        let ids: Vec<String> = command.get_arguments().map(|argument| argument.get_id().to_string()).collect();
        for needed in ["corner", "lib", "cells", "report"] {
            assert!(ids.iter().any(|id| id == needed), "{name} has no --{needed}");
        }
    }
}

// the checks on real libraries, with ngspice

fn run_check(args: &[&str]) -> std::process::Output {
    Command::new(BIN).current_dir(env!("CARGO_MANIFEST_DIR")).args(args).output().unwrap()
}

/// One stamped check of a committed library, with its own build folder, and its report's path.
fn stamped(check: &str, corner: &str, cell: &str, dir: &Path, more: &[&str]) -> (std::process::Output, PathBuf) {
    let prefix = Kind::ALL.into_iter().find(|kind| kind.command() == check).unwrap().prefix();
    let report = dir.join(format!("{prefix}.{corner}.md"));
    let lib = root(&format!("lib/scaledlib_hd__{corner}.lib"));
    let build = dir.join("build");
    let mut args = vec!["check", check, "--corner", corner, "--lib", lib.to_str().unwrap(), "--cells", cell];
    args.extend(["--build", build.to_str().unwrap(), "--report", report.to_str().unwrap()]);
    args.extend(more);
    (run_check(&args), report)
}

#[test]
fn three_state_report_names_the_committed_library_and_its_hash() {
    let (output, report) = stamped("three-state", "tt_025C_1v80", EINVN, &scratch("three_state_cli"), &[]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = std::fs::read_to_string(&report).unwrap();
    let parsed = parse(&text).unwrap();
    assert_eq!(parsed.library, "scaledlib_hd__tt_025C_1v80.lib");
    assert_eq!(parsed.sha256, sha256_hex(&std::fs::read(root("lib/scaledlib_hd__tt_025C_1v80.lib")).unwrap()));
    assert_eq!(parsed.cells, [EINVN]);
    assert_eq!(parsed.outcome, Outcome::Pass);
    assert!(text.contains("simulated on the kit's subcircuit"), "{text}");
    assert_eq!(text.matches("| tt_025C_1v80 | ").count(), 24, "{text}");
}

#[test]
fn aged_capacitance_charges_the_typed_subcircuit() {
    let (output, report) = stamped("capacitance", "ss_100C_1v60_nbti10y_sp50", EINVN, &scratch("aged_capacitance_cli"), &[]);
    let text = std::fs::read_to_string(&report).unwrap();
    println!("{text}");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(text.contains("Charged on tests/cases/aged/ss_100C_1v60_nbti10y_sp50/sky130_fd_sc_hd__einvn_1.sp."), "{text}");

    // A with TE_B at both levels, TE_B with A at both, and Z at the two states that turn its driver off
    for state in ["| A | TE_B=0 |", "| A | TE_B=1 |", "| TE_B | A=0 |", "| TE_B | A=1 |", "| Z | A=0,TE_B=1 |", "| Z | A=1,TE_B=1 |"] {
        assert!(text.contains(state), "{state} is not charged:\n{text}");
    }
    assert_eq!(parse(&text).unwrap().outcome, Outcome::Pass);
}

#[test]
fn aged_capacitance_without_its_subcircuit_fails_and_says_so() {
    let dir = scratch("aged_capacitance_missing");
    let absent = dir.join("absent");
    let (output, report) = stamped("capacitance", "ss_100C_1v60_nbti10y_sp50", EINVN, &dir, &["--netlists", absent.to_str().unwrap()]);
    assert!(!output.status.success());
    let parsed = parse(&std::fs::read_to_string(&report).unwrap()).unwrap();
    assert_eq!(parsed.outcome, Outcome::Fail);
    assert!(parsed.result.contains("could not be judged"), "{}", parsed.result);
}

#[test]
fn check_that_cannot_start_leaves_no_report() {
    let dir = scratch("no_start");
    let report = dir.join("disable_second.tt_025C_1v80.md");
    std::fs::write(&report, "an earlier report").unwrap();

    // the library of another corner
    let lib = root("lib/scaledlib_hd__ss_100C_1v60.lib");
    let output = run_check(&["check", "disable", "--corner", "tt_025C_1v80", "--lib", lib.to_str().unwrap(), "--report", report.to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("is not named scaledlib_hd__tt_025C_1v80.lib"));
    assert!(!report.exists());

    // a missing library, and netlists at a fresh corner
    let missing = dir.join("scaledlib_hd__tt_025C_1v80.lib");
    let output = run_check(&["check", "three-state", "--corner", "tt_025C_1v80", "--lib", missing.to_str().unwrap(), "--report", report.to_str().unwrap()]);
    assert!(!output.status.success());
    let (output, report) = stamped("capacitance", "tt_025C_1v80", NOR3, &dir, &["--netlists", "tests/cases/aged/ss_100C_1v60_nbti10y_sp50"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("--netlists"));
    assert!(!report.exists());
}

/// The committed library of `from` under the name of corner `to`, in `dir`.
fn renamed(dir: &Path, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(root(&format!("lib/scaledlib_hd__{from}.lib"))).unwrap();
    let header = format!("library (\"scaledlib_hd__{from}\") {{");
    assert!(text.contains(&header));
    let lib = dir.join(format!("scaledlib_hd__{to}.lib"));
    std::fs::write(&lib, text.replacen(&header, &format!("library (\"scaledlib_hd__{to}\") {{"), 1)).unwrap();
    lib
}

#[test]
fn checks_refuse_a_library_aged_for_another_corner() {
    let dir = scratch("other_ageing_checks");
    let three_years = "tt_025C_1v80_nbti3y_sp50";
    let lib = renamed(&dir, "tt_025C_1v80_nbti10y_sp50", three_years);
    let (lib, build) = (lib.to_str().unwrap(), dir.join("build"));
    let build = build.to_str().unwrap();
    let years = "cell sky130_fd_sc_hd__einvp_2: nbti_years is 10.00000000, and corner tt_025C_1v80_nbti3y_sp50 is aged 3 years";

    // each stamped check stops before its first simulation and leaves no report
    for kind in Kind::ALL {
        let report = dir.join(kind.file_name(three_years));
        std::fs::write(&report, "an earlier report").unwrap();
        let mut args = vec!["check", kind.command(), "--corner", three_years, "--lib", lib, "--build", build];
        if kind != Kind::TimedPath {
            args.extend(["--cells", "sky130_fd_sc_hd__einvp_2"]);
        }
        args.extend(["--report", report.to_str().unwrap()]);
        let output = run_check(&args);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{}", kind.command());
        assert!(stderr.contains(years), "{}: {stderr}", kind.command());
        assert!(!report.exists(), "{}", kind.command());
    }
    let output = run_check(&["check", "fixed-points", "--corner", three_years, "--lib", lib, "--build", build]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains(years), "{}", String::from_utf8_lossy(&output.stderr));

    // a fresh library under the name of the dc corner, which the path once timed within 6.33%
    let lib = renamed(&dir, "ss_100C_1v60", "ss_100C_1v60_nbti10y_dc");
    let output = run_check(&["check", "path", "--corner", "ss_100C_1v60_nbti10y_dc", "--lib", lib.to_str().unwrap(), "--build", build]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("the library has no define(nbti_years,cell,float)"), "{stderr}");
    assert!(stderr.contains("cell sky130_fd_sc_hd__einvn_1: has no nbti_signal_probability, and corner ss_100C_1v60_nbti10y_dc is stressed at \"dc\""), "{stderr}");
}

#[test]
fn path_report_needs_a_library_named_for_its_corner() {
    let dir = scratch("path_report_name");
    let report = dir.join(TIMED_PATH);
    std::fs::write(&report, "an earlier report").unwrap();
    let lib = dir.join("tt.lib");
    std::fs::copy(root("lib").join(TT_LIB), &lib).unwrap();
    let build = dir.join("build");
    let output = run_check(&["check", "path", "--corner", "tt_025C_1v80", "--lib", lib.to_str().unwrap(), "--build", build.to_str().unwrap(), "--report", report.to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("tt.lib is not named scaledlib_hd__tt_025C_1v80.lib"));
    assert!(!report.exists());
}

// merged sets

/// Copies of lib/merged/ and of the merged reports of doc/results/, each report edited by `edit`.
fn merged_copy(name: &str, edit: impl Fn(&str, String) -> Option<String>) -> (PathBuf, PathBuf) {
    let dir = scratch(name);
    let (merged, reports) = (dir.join("merged"), dir.join("results"));
    std::fs::create_dir_all(&merged).unwrap();
    std::fs::create_dir_all(&reports).unwrap();
    for base in ["tt_025C_1v80", "ss_100C_1v60"] {
        let file = format!("scaledlib_hd__{base}_nbti.lib");
        std::fs::copy(root("lib/merged").join(&file), merged.join(&file)).unwrap();
        for kind in ["merged_set", "mixed_path"] {
            let report = format!("{kind}.{base}.md");
            let text = std::fs::read_to_string(root("doc/results").join(&report)).unwrap();
            if let Some(text) = edit(&report, text) {
                std::fs::write(reports.join(&report), text).unwrap();
            }
        }
    }
    (merged, reports)
}

fn merged_problems(rows: &[ReportRow]) -> Vec<(String, String)> {
    rows.iter().filter_map(|row| row.problem.clone().map(|problem| (row.report.clone(), problem))).collect()
}

#[test]
fn committed_merged_reports_name_the_committed_sets_and_pass() {
    let rows = check_merged_reports(&root("lib/merged"), &root("doc/results")).unwrap();
    assert_eq!(rows.len(), 4);
    assert!(merged_problems(&rows).is_empty(), "{rows:?}");
}

#[test]
fn missing_stale_or_missed_merged_reports_fail() {
    // a report missing
    let (merged, reports) = merged_copy("merged-missing", |report, text| (report != "merged_set.tt_025C_1v80.md").then_some(text));
    let problems = merged_problems(&check_merged_reports(&merged, &reports).unwrap());
    assert_eq!(problems, [("merged_set.tt_025C_1v80.md".to_string(), "missing".to_string())]);

    // a report naming another sha256
    let (merged, reports) = merged_copy("merged-stale", |report, text| {
        Some(if report == "mixed_path.ss_100C_1v60.md" {
            let at = text.find(", sha256 ").unwrap() + ", sha256 ".len();
            format!("{}{}{}", &text[..at], "0".repeat(64), &text[at + 64..])
        } else {
            text
        })
    });
    let problems = merged_problems(&check_merged_reports(&merged, &reports).unwrap());
    assert_eq!(problems.len(), 1, "{problems:?}");
    assert_eq!(problems[0].0, "mixed_path.ss_100C_1v60.md");
    assert!(problems[0].1.starts_with(&format!("names sha256 {}", "0".repeat(64))), "{problems:?}");

    // a report whose result is a miss
    let (merged, reports) = merged_copy("merged-miss", |report, text| {
        Some(if report == "mixed_path.tt_025C_1v80.md" { text.replacen("result: pass,", "result: miss,", 1) } else { text })
    });
    let problems = merged_problems(&check_merged_reports(&merged, &reports).unwrap());
    assert_eq!(problems.len(), 1, "{problems:?}");
    assert!(problems[0].1.starts_with("result miss"), "{problems:?}");

    // no merged set at all
    let empty = scratch("merged-none");
    assert!(check_merged_reports(&empty, &reports).is_err());
}
