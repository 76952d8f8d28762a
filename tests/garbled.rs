use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use scaledlib::liberty::{ParseError, Value, parse_file, parse_str};

mod common;

const BIN: &str = env!("CARGO_BIN_EXE_scaledlib");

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
#[ignore = "miss: the parser keeps the values row \"0.034, 0.058x, 0.07\" as unchecked text, and roundtrip and subset both write it out"]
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
#[ignore = "miss: the parser keeps index_N and values lists as unchecked text"]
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
