use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use scaledlib::liberty::{ParseError, Value, parse_file, parse_str};

use crate::common;

const BIN: &str = env!("CARGO_BIN_EXE_scaledlib");
const TT: &str = "sky130_fd_sc_hd__tt_025C_1v80.lib";
const CCSNOISE: &str = "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib";

fn kit_tt() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the PDK install");
    Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib").join(TT)
}

fn case_path(name: &str) -> PathBuf {
    common::root("tests/cases/garbled").join(name)
}

fn run(args: &[&str]) -> Output {
    Command::new(BIN).args(args).output().expect("scaledlib could not be started")
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

fn entries(dir: &Path) -> Vec<String> {
    std::fs::read_dir(dir).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect()
}

// the same position and message from the library and from each command that reads a file
fn assert_fails(name: &str, line: usize, column: usize, expected: &str) {
    let path = case_path(name);
    let file = path.display().to_string();

    let Err(error) = parse_file(&path) else { panic!("{name} parses") };
    let error = error.downcast_ref::<ParseError>().unwrap_or_else(|| panic!("not a parse error: {error:#}"));
    assert_eq!(error.file, file);
    assert_eq!((error.line, error.column), (line, column), "{error}");
    assert_eq!(error.expected, expected);

    let message = format!("{file}:{line}:{column}: expected {expected}");
    let dir = common::run_dir("garbled", name);
    let keep = dir.join("keep");
    std::fs::create_dir_all(&keep).unwrap();
    let output = dir.join("subset.lib");
    let runs = [
        ("roundtrip", run(&["roundtrip", &file, "--keep", keep.to_str().unwrap()])),
        ("subset", run(&["subset", &file, "--cells", "inv", "-o", output.to_str().unwrap()])),
        ("parse", run(&["parse", &file, "--repeat", "1"])),
    ];
    for (command, result) in runs {
        let stderr = text(&result.stderr);
        assert!(!result.status.success(), "{command} {name} exits with success");
        assert!(stderr.contains(&message), "{command} {name} does not print {message:?}:\n{stderr}");
    }
    assert_eq!(entries(&keep), Vec::<String>::new(), "roundtrip {name} wrote into its keep folder");
    assert!(!output.exists(), "subset {name} wrote {}", output.display());
}

// control

#[test]
fn valid_library_passes_every_command() {
    let path = case_path("valid.lib");
    let file = path.display().to_string();
    let library = parse_file(&path).unwrap_or_else(|e| panic!("{e:#}"));
    assert_eq!(library.groups("cell").count(), 2);

    let dir = common::run_dir("garbled", "valid.lib");
    let keep = dir.join("keep");
    std::fs::create_dir_all(&keep).unwrap();
    let output = dir.join("subset.lib");
    let trip = run(&["roundtrip", &file, "--cells", "inv", "--keep", keep.to_str().unwrap()]);
    assert!(trip.status.success(), "{}", text(&trip.stderr));
    assert!(text(&trip.stdout).contains("| identical |"));
    assert_eq!(entries(&keep), vec!["valid.lib".to_string()]);
    let subset = run(&["subset", &file, "--cells", "inv", "-o", output.to_str().unwrap()]);
    assert!(subset.status.success(), "{}", text(&subset.stderr));
    let written = parse_file(&output).unwrap_or_else(|e| panic!("{e:#}"));
    assert_eq!(written.groups("cell").filter_map(|cell| cell.name()).collect::<Vec<_>>(), vec!["inv"]);
}

// parse command

fn parse_row(stdout: &str) -> Vec<String> {
    let row = stdout.lines().last().expect("parse prints no table");
    row.trim_matches('|').split('|').map(|field| field.trim().to_string()).collect()
}

#[test]
fn parse_command_times_and_peak_memory() {
    let lib = kit_tt();
    let lib = lib.to_str().unwrap();

    // peak memory against the maximum resident size that GNU time gets from the kernel
    let started = std::time::Instant::now();
    let timed = Command::new("/usr/bin/time").args(["-f", "maxrss %M", BIN, "parse", lib, "--repeat", "3"]).output().expect("/usr/bin/time could not be started");
    let wall = started.elapsed().as_secs_f64();
    assert!(timed.status.success(), "{}", text(&timed.stderr));
    let row = parse_row(&text(&timed.stdout));
    assert_eq!(row[..3], [lib.to_string(), "12.8".to_string(), "3".to_string()]);
    let median: f64 = row[3].parse().unwrap();
    let peak_mb: f64 = row[4].parse().unwrap();
    let stderr = text(&timed.stderr);
    let maxrss_kb: f64 = stderr.lines().find_map(|line| line.strip_prefix("maxrss ")).and_then(|kb| kb.trim().parse().ok()).unwrap_or_else(|| panic!("no maxrss from /usr/bin/time:\n{stderr}"));
    let second_mb = maxrss_kb * 1024.0 / 1e6;
    assert!((peak_mb / second_mb - 1.0).abs() < 0.02, "VmHWM {peak_mb} MB against maxrss {second_mb} MB");

    // two of three parses take at least the median
    assert!(median > 0.0 && 2.0 * median < wall, "median {median} s in {wall} s");
}

#[test]
fn parse_command_limits() {
    let file = case_path("valid.lib").display().to_string();
    let once = run(&["parse", &file, "--repeat", "1"]);
    assert!(once.status.success(), "{}", text(&once.stderr));
    assert_eq!(parse_row(&text(&once.stdout))[2], "1");
    for repeat in ["0", "-1", "2.5", "many"] {
        assert!(!run(&["parse", &file, "--repeat", repeat]).status.success(), "--repeat {repeat}");
    }
    let missing = run(&["parse", &case_path("nokit.lib").display().to_string()]);
    assert!(!missing.status.success());
    assert!(text(&missing.stderr).contains("nokit.lib"));
}

// bench script, on a kit folder of links

fn bench(name: &str, tt: &Path, ccsnoise: Option<&Path>, repeat: &str) -> Output {
    let root = common::run_dir("garbled", name);
    let kit = root.join("sky130A/libs.ref/sky130_fd_sc_hd/lib");
    std::fs::create_dir_all(&kit).unwrap();
    std::os::unix::fs::symlink(tt, kit.join(TT)).unwrap();
    if let Some(ccsnoise) = ccsnoise {
        std::os::unix::fs::symlink(ccsnoise, kit.join(CCSNOISE)).unwrap();
    }
    Command::new(common::root("scripts/bench")).arg(repeat).env("PDK_ROOT", &root).env("SCALEDLIB", BIN).output().expect("scripts/bench could not be started")
}

#[test]
fn bench_table_and_ratio() {
    let header = common::root("tests/cases/liberty/header.lib");
    let result = bench("bench-table", &kit_tt(), Some(&header), "1");
    assert!(result.status.success(), "{}", text(&result.stderr));
    let stdout = text(&result.stdout);
    let rows: Vec<Vec<String>> = stdout.lines().filter(|line| line.starts_with("| sky130")).map(parse_row).collect();
    assert_eq!(rows.len(), 2, "{stdout}");
    assert_eq!(rows[0][..2], [TT.to_string(), "12.8".to_string()]);
    assert_eq!(rows[1][0], CCSNOISE);

    // the ratio from the printed medians, which are rounded to 1 ms
    let number = |field: &String| field.parse::<f64>().unwrap();
    let (ours, theirs, ratio) = (number(&rows[0][2]), number(&rows[0][3]), number(&rows[0][4]));
    assert!((theirs / ours / ratio - 1.0).abs() < 0.03, "{theirs} / {ours} against {ratio}");
    assert_eq!(rows[0][6], if ratio >= 3.0 { "yes" } else { "no" });
    assert!(number(&rows[1][5]) > 0.0);
}

#[test]
fn bench_fails_on_a_failed_read() {
    let header = common::root("tests/cases/liberty/header.lib");
    let syntax = common::root("tests/cases/liberty/syntax.lib");
    let valid = case_path("valid.lib");
    let no_value = case_path("no_value.lib");
    for (name, tt, ccsnoise, repeat, message) in [
        // scaledlib reads syntax.lib, OpenSTA refuses it
        ("bench-sta-error", &header, Some(&syntax), "1", "OpenSTA failed"),
        ("bench-sta-warning", &header, Some(&valid), "1", "more or less than its read_liberty time"),
        ("bench-parse-error", &no_value, Some(&header), "1", ":15:25: expected a value after ':'"),
        ("bench-missing", &header, None, "1", "cannot read"),
        ("bench-no-repeat", &header, Some(&header), "0", "REPEAT must be a count"),
    ] {
        let result = bench(name, tt, ccsnoise.map(PathBuf::as_path), repeat);
        assert!(!result.status.success(), "{name} exits with success");
        assert!(text(&result.stderr).contains(message), "{name}: {}", text(&result.stderr));
    }
}

// garbled cases

#[test]
fn group_without_closing_brace() {
    // the brace of pin A is missing, so every group closes one level early and the library stays open
    assert_fails("unclosed_group.lib", 1, 21, "'}' closing library (\"garbled\") before the end of the file");
}

#[test]
fn attribute_without_value() {
    assert_fails("no_value.lib", 15, 25, "a value after ':'");
}

#[test]
fn unterminated_string() {
    assert_fails("unterminated_string.lib", 20, 24, "'\"' closing the string on the same line");
}

#[test]
fn bad_number_in_values() {
    assert_fails("bad_number.lib", 28, 33, "a number in the values list, not \"0.058x\"");
}

#[test]
fn stray_character_between_groups() {
    assert_fails("stray_character.lib", 34, 5, "an attribute, a group or '}'");
}

#[test]
fn file_cut_inside_a_group() {
    assert_fails("truncated.lib", 24, 41, "'}' closing cell_rise (\"del_1_3_2\") before the end of the file");
}

#[test]
fn continuation_at_the_end_of_the_file() {
    assert_fails("continuation_at_end.lib", 45, 2, "the end of the file after the library group");
}

#[test]
fn empty_file() {
    assert_fails("empty.lib", 1, 1, "a library group");
}

#[test]
fn verilog_instead_of_liberty() {
    assert_fails("verilog.lib", 1, 8, "':' or '(' after module");
}

// number lists

fn in_library(statement: &str) -> String {
    format!("library (x) {{\n    {statement}\n}}\n")
}

#[test]
fn number_lists_that_parse() {
    let largest = "9".repeat(308);
    for (statement, texts) in [
        ("index_1(\"1., .5, +1, -1e-3, 2E+05\");", vec!["1., .5, +1, -1e-3, 2E+05"]),
        ("index_2(\" 0.1 ,0.2 \");", vec![" 0.1 ,0.2 "]),
        ("values(\"1.7976931348623157e308, 1e-400\");", vec!["1.7976931348623157e308, 1e-400"]),
        (&format!("values(\"{largest}\");"), vec![largest.as_str()]),
        ("values(\"0.1, \\\n 0.2\", \\\r\n \"0.3\");", vec!["0.1, \\\n 0.2", "0.3"]),
        ("index_12(\"4\");", vec!["4"]),
    ] {
        let library = parse_str(&in_library(statement), "list.lib").unwrap_or_else(|e| panic!("{e}"));
        let name = statement.split('(').next().unwrap();
        let quoted: Vec<Value> = texts.iter().map(|text| Value::quoted(text)).collect();
        assert_eq!(library.complex(name).unwrap(), quoted.as_slice(), "{statement}");
    }

    let bare = parse_str(&in_library("values(1, -2.5e-3);"), "list.lib").unwrap();
    assert_eq!(bare.complex("values").unwrap(), &[Value::bare("1"), Value::bare("-2.5e-3")]);

    // other lists keep any text
    let other = parse_str(&in_library("value(\"a\"); index_(\"b\"); index_1a(\"c\"); indices(\"d\");"), "list.lib").unwrap();
    assert_eq!(other.items.len(), 4);
}

#[test]
fn number_lists_that_fail() {
    let overflow = "9".repeat(309);
    for (statement, column, item) in [
        ("values(\"1.8e308\");", 13, "1.8e308"),
        (&format!("values(\"{overflow}\");"), 13, overflow.as_str()),
        ("values(\"1e\");", 13, "1e"),
        ("values(\"1.2.3\");", 13, "1.2.3"),
        ("values(\"\");", 13, ""),
        ("values(\"1, , 2\");", 16, ""),
        ("values(\"1, 2,\");", 18, ""),
        ("values(\"1 2\");", 13, "1 2"),
        ("values(\"0x10\");", 13, "0x10"),
        ("values(\"nan\");", 13, "nan"),
        ("values(\"inf\");", 13, "inf"),
        ("values(\"0.1\\\"\");", 13, "0.1"),
        ("index_2(0.1x);", 13, "0.1x"),
        ("index_3(\"0.1\", \"0.2, 0.3y\");", 26, "0.3y"),
    ] {
        let name = statement.split('(').next().unwrap();
        let error = parse_str(&in_library(statement), "list.lib").expect_err(statement);
        assert_eq!((error.line, error.column), (2, column), "{statement}: {error}");
        assert_eq!(error.expected, format!("a number in the {name} list, not {item:?}"), "{statement}");
    }

    // an open string is reported at its quote, not as a number
    let error = parse_str("library (x) {\n    values(\"0.1, 0.2\n}\n", "list.lib").unwrap_err();
    assert_eq!((error.line, error.column, error.expected.as_str()), (2, 12, "'\"' closing the string on the same line"));
}
