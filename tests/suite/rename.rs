use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use scaledlib::cell::{Condition, parse_condition};
use scaledlib::liberty::{Dialect, Expression, Group, Item, Value, first_difference, parse_file, rename_cell_pin, rename_pin, write_library};

use crate::common::{root, run_dir, tt};

const FLOP: &str = "sky130_fd_sc_hd__dfxtp_1";
const CLOCK_GATE: &str = "sky130_fd_sc_hd__dlclkp_1";
const STATETABLE: &str = "tests/cases/rename/statetable.lib";
const KINDS: &str = "tests/cases/rename/kinds.lib";

// what the test itself rewrites, by attribute or group kind
const NAMING_ATTRIBUTES: [&str; 22] = [
    "related_pin",
    "related_bus_pins",
    "related_output_pin",
    "internal_node",
    "function",
    "three_state",
    "x_function",
    "state_function",
    "when",
    "when_start",
    "when_end",
    "next_state",
    "clocked_on",
    "clocked_on_also",
    "clear",
    "preset",
    "data_in",
    "enable",
    "enable_also",
    "sdf_cond",
    "sdf_cond_start",
    "sdf_cond_end",
];
const NAMING_GROUPS: [&str; 4] = ["pin", "ff", "latch", "statetable"];

// Liberty attributes read as boolean expressions in the kit
const KIT_EXPRESSIONS: [&str; 11] =
    ["function", "three_state", "when", "state_function", "next_state", "clocked_on", "clear", "preset", "data_in", "enable", "power_down_function"];

fn binary() -> Command {
    Command::new(env!("CARGO_BIN_EXE_scaledlib"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = run_dir("rename", name);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn rename_command(lib: &Path, cell: &str, from: &str, to: &str, output: &Path) -> Output {
    binary()
        .arg("rename-pin")
        .arg(lib)
        .args(["--cell", cell, "--from", from, "--to", to, "-o"])
        .arg(output)
        .output()
        .unwrap()
}

// the table printed by the command, by kind
fn printed_counts(stdout: &str) -> BTreeMap<String, usize> {
    stdout
        .lines()
        .filter_map(|line| {
            let cells: Vec<&str> = line.trim_matches('|').split('|').map(str::trim).collect();
            match cells[..] {
                [kind, count] => count.parse().ok().map(|count| (kind.to_string(), count)),
                _ => None,
            }
        })
        .collect()
}

fn counts(pairs: &[(&str, usize)]) -> BTreeMap<String, usize> {
    pairs.iter().map(|(kind, count)| (kind.to_string(), *count)).collect()
}

fn cell<'a>(library: &'a Group, name: &str) -> &'a Group {
    library.group("cell", name).unwrap_or_else(|| panic!("no cell {name}"))
}

fn cell_mut<'a>(library: &'a mut Group, name: &str) -> &'a mut Group {
    library.group_mut("cell", name).unwrap_or_else(|| panic!("no cell {name}"))
}

// expected edits, made by the test

/// Every word of `text` equal to `from` replaced; a word is a run of letters, digits, _ and the
/// brackets and colon of a bus bit.
fn replace_names(text: &str, from: &str, to: &str) -> (String, usize) {
    let mut out = String::with_capacity(text.len());
    let mut word = String::new();
    let mut found = 0;
    for character in text.chars().map(Some).chain([None]) {
        if let Some(c) = character
            && (c.is_ascii_alphanumeric() || matches!(c, '_' | '[' | ']' | ':'))
        {
            word.push(c);
            continue;
        }
        if word == from {
            out.push_str(to);
            found += 1;
        } else {
            out.push_str(&word);
        }
        word.clear();
        out.extend(character);
    }
    (out, found)
}

fn replace_in(value: &mut Value, from: &str, to: &str) -> usize {
    let (text, found) = replace_names(&value.text, from, to);
    value.text = text;
    found
}

/// The cell as the rename must leave it, with the count of rewritten lines by kind.
fn expect_rename(group: &mut Group, from: &str, to: &str, tally: &mut BTreeMap<String, usize>) {
    fn note(tally: &mut BTreeMap<String, usize>, kind: &str, found: usize) {
        if found > 0 {
            *tally.entry(kind.to_string()).or_default() += 1;
        }
    }
    if NAMING_GROUPS.contains(&group.kind.as_str()) {
        let found = group.args.iter_mut().map(|value| replace_in(value, from, to)).sum();
        note(tally, &group.kind, found);
    }
    for item in &mut group.items {
        match item {
            Item::Simple { name, value } if NAMING_ATTRIBUTES.contains(&name.as_str()) => note(tally, name, replace_in(value, from, to)),
            Item::Complex { name, values } if name == "members" => {
                note(tally, "members", values.iter_mut().map(|value| replace_in(value, from, to)).sum())
            }
            Item::Group(inner) => expect_rename(inner, from, to, tally),
            _ => {}
        }
    }
}

/// The first value or argument of the group or below that holds `name` as a word.
fn naming(group: &Group, name: &str) -> Option<String> {
    let holds = |text: &str| replace_names(text, name, "").1 > 0;
    if let Some(value) = group.args.iter().find(|value| holds(&value.text)) {
        return Some(format!("{} argument {}", group.label(), value.text));
    }
    group.items.iter().find_map(|item| match item {
        Item::Simple { name: attribute, value } => holds(&value.text).then(|| format!("{attribute} {}", value.text)),
        Item::Complex { name: attribute, values } => values.iter().find(|value| holds(&value.text)).map(|value| format!("{attribute} {}", value.text)),
        Item::Define(values) => values.iter().find(|value| holds(&value.text)).map(|value| format!("define {}", value.text)),
        Item::Group(inner) => naming(inner, name),
    })
}

/// Every value that differs between two trees of the same shape: (kind, before, after).
fn changes(before: &Group, after: &Group) -> Vec<(String, String, String)> {
    let join = |values: &[Value]| values.iter().map(|value| value.text.as_str()).collect::<Vec<_>>().join(", ");
    let mut found = Vec::new();
    assert_eq!(before.kind, after.kind);
    assert_eq!(before.items.len(), after.items.len(), "{}", before.label());
    if before.args != after.args {
        found.push((before.kind.clone(), join(&before.args), join(&after.args)));
    }
    for pair in before.items.iter().zip(&after.items) {
        match pair {
            (Item::Simple { name, value: old }, Item::Simple { name: same, value: new }) => {
                assert_eq!(name, same);
                if old != new {
                    found.push((name.clone(), old.text.clone(), new.text.clone()));
                }
            }
            (Item::Complex { name, values: old }, Item::Complex { name: same, values: new }) => {
                assert_eq!(name, same);
                if old != new {
                    found.push((name.clone(), join(old), join(new)));
                }
            }
            (Item::Group(old), Item::Group(new)) => found.extend(changes(old, new)),
            (old, new) => assert_eq!(old, new),
        }
    }
    found
}

// OpenSTA

fn opensta(library: &Path, dir: &Path, name: &str) -> String {
    let script = dir.join(format!("{name}.sta.tcl"));
    let commands = format!("read_liberty {{{}}}\nforeach cell [get_lib_cells */*] {{ report_lib_cell [get_full_name $cell] }}\n", library.display());
    std::fs::write(&script, commands).unwrap();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-threads", "1", "-exit"])
        .arg(&script)
        .output()
        .expect("OpenSTA (sta) could not be started");
    assert!(output.status.success(), "{}", text(&output));
    text(&output)
}

fn complaints(log: &str) -> Vec<&str> {
    log.lines()
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            lower.contains("warning") || lower.contains("error")
        })
        .collect()
}

/// OpenSTA's report of each cell, without the line naming the file.
fn reports(log: &str) -> BTreeMap<String, Vec<String>> {
    let mut cells: BTreeMap<String, Vec<String>> = BTreeMap::new();
    let mut current = None;
    for line in log.lines() {
        if let Some(name) = line.strip_prefix("Cell ") {
            current = Some(name.to_string());
        }
        if let Some(name) = &current
            && !line.starts_with("File ")
        {
            cells.entry(name.clone()).or_default().push(line.to_string());
        }
    }
    cells
}

/// The report of a cell with its pin renamed: ports, arcs, functions and conditions change,
/// the role of an arc (Reg Clk to Q) does not.
fn report_renamed(lines: &[String], from: &str, to: &str) -> Vec<String> {
    lines
        .iter()
        .map(|line| {
            let role = line.starts_with("  ") && !line.starts_with("   ") && !line.trim_start().starts_with("when ");
            if role || line.starts_with("Cell ") || line.starts_with("Library ") { line.clone() } else { replace_names(line, from, to).0 }
        })
        .collect()
}

/// OpenSTA reads both files without a warning, and its report of the renamed cell is the one
/// of the input with the names exchanged; every other cell reports as before.
fn assert_opensta_agrees(dir: &Path, input: &Path, output: &Path, renames: &[(&str, &str, &str)]) {
    let before = opensta(input, dir, "input");
    assert_eq!(complaints(&before), Vec::<&str>::new(), "{before}");
    let after = opensta(output, dir, "output");
    assert_eq!(complaints(&after), Vec::<&str>::new(), "{after}");
    let mut expected = reports(&before);
    for (cell, from, to) in renames {
        let lines = expected.get_mut(*cell).unwrap_or_else(|| panic!("OpenSTA did not report {cell}"));
        *lines = report_renamed(lines, from, to);
    }
    assert_eq!(reports(&after), expected);
}

// the kit

fn kit_subset(dir: &Path) -> PathBuf {
    let kit = tt().kit_liberty().expect("PDK_ROOT must be set");
    let subset = dir.join("subset.lib");
    let result = binary().arg("subset").arg(&kit).args(["--cells", &format!("{FLOP},{CLOCK_GATE}"), "-o"]).arg(&subset).output().unwrap();
    assert!(result.status.success(), "{}", text(&result));
    subset
}

#[test]
fn kit_flop_output_and_clock_gate_clock_are_renamed() {
    let dir = scratch("kit");
    let subset = kit_subset(&dir);
    let first = dir.join("flop_q.lib");
    let second = dir.join("flop_q_gate_clk.lib");

    let result = rename_command(&subset, FLOP, "Q", "Q_REG", &first);
    assert!(result.status.success(), "{}", text(&result));
    let flop_counts = printed_counts(&String::from_utf8_lossy(&result.stdout));
    let result = rename_command(&first, CLOCK_GATE, "CLK", "CLK_IN", &second);
    assert!(result.status.success(), "{}", text(&result));
    let gate_counts = printed_counts(&String::from_utf8_lossy(&result.stdout));

    // the expected tree, and the lines rewritten in each cell
    let input = parse_file(&subset).unwrap();
    let mut expected = input.clone();
    let mut flop_tally = BTreeMap::new();
    expect_rename(cell_mut(&mut expected, FLOP), "Q", "Q_REG", &mut flop_tally);
    let mut gate_tally = BTreeMap::new();
    expect_rename(cell_mut(&mut expected, CLOCK_GATE), "CLK", "CLK_IN", &mut gate_tally);
    assert_eq!(flop_tally, counts(&[("pin", 1), ("related_output_pin", 1), ("when", 8)]));
    assert_eq!(gate_tally, counts(&[("pin", 1), ("related_pin", 5), ("state_function", 1), ("statetable", 1), ("when", 6)]));
    assert_eq!(flop_counts, flop_tally);
    assert_eq!(gate_counts, gate_tally);

    let written = parse_file(&second).unwrap();
    assert_eq!(first_difference(&expected, &written), None);
    assert_eq!(naming(cell(&written, FLOP), "Q"), None);
    assert_eq!(naming(cell(&written, CLOCK_GATE), "CLK"), None);
    assert_eq!(changes(&input, &written).len(), 10 + 14);

    let header = std::fs::read_to_string(&second).unwrap();
    let header = header.lines().next().unwrap();
    for needle in ["pin CLK", CLOCK_GATE, "flop_q.lib", "renamed to CLK_IN", "scaledlib"] {
        assert!(header.starts_with("/*") && header.contains(needle), "{header}");
    }

    assert_opensta_agrees(&dir, &subset, &second, &[(FLOP, "Q", "Q_REG"), (CLOCK_GATE, "CLK", "CLK_IN")]);
}

#[test]
fn references_left_behind_are_found() {
    let dir = scratch("left-behind");
    let subset = kit_subset(&dir);

    // the pin group alone: OpenSTA warns for each when and the related_output_pin
    let mut library = parse_file(&subset).unwrap();
    cell_mut(&mut library, FLOP).group_mut("pin", "Q").unwrap().args = vec![Value::quoted("Q_REG")];
    let partial = dir.join("pin_alone.lib");
    std::fs::write(&partial, write_library(&library)).unwrap();
    let log = opensta(&partial, &dir, "pin_alone");
    let found = complaints(&log);
    assert_eq!(found.len(), 9, "{log}");
    assert_eq!(found.iter().filter(|line| line.contains("when references unknown port Q.")).count(), 8, "{log}");
    assert!(found[8].contains("port Q not found"), "{log}");

    // a state_function left behind draws no warning from OpenSTA, so the word scan must find it
    let renamed = dir.join("renamed.lib");
    let result = rename_command(&subset, CLOCK_GATE, "CLK", "CLK_IN", &renamed);
    assert!(result.status.success(), "{}", text(&result));
    let mut library = parse_file(&renamed).unwrap();
    let output = cell_mut(&mut library, CLOCK_GATE).group_mut("pin", "GCLK").unwrap();
    assert_eq!(output.attr("state_function"), Some(&Value::quoted("(CLK_IN*M0)")));
    output.set_attr("state_function", Value::quoted("(CLK*M0)"));
    let stale = dir.join("stale_state_function.lib");
    std::fs::write(&stale, write_library(&library)).unwrap();
    let log = opensta(&stale, &dir, "stale_state_function");
    assert_eq!(complaints(&log), Vec::<&str>::new(), "{log}");
    assert_eq!(naming(cell(&library, CLOCK_GATE), "CLK").as_deref(), Some("state_function (CLK*M0)"));
}

#[test]
fn every_pin_of_every_kit_cell_renames_as_expected() {
    let kit = parse_file(&tt().kit_liberty().expect("PDK_ROOT must be set")).unwrap();
    let mut total: BTreeMap<String, usize> = BTreeMap::new();
    let mut renames = 0;
    for cell in kit.groups("cell") {
        for pin in cell.groups("pin") {
            let from = pin.name().unwrap();
            let to = format!("{from}_RENAMED");
            let (renamed, rewritten) =
                rename_cell_pin(cell, from, &to).unwrap_or_else(|error| panic!("{} pin {from}: {error:#}", cell.label()));
            let mut expected = cell.clone();
            let mut tally = BTreeMap::new();
            expect_rename(&mut expected, from, &to, &mut tally);
            assert_eq!(first_difference(&expected, &renamed), None, "{} pin {from}", cell.label());
            assert_eq!(rewritten, tally, "{} pin {from}", cell.label());
            assert_eq!(naming(&renamed, from), None, "{} pin {from}", cell.label());
            for (kind, count) in tally {
                *total.entry(kind).or_default() += count;
            }
            renames += 1;
        }
    }
    println!("{renames} pins renamed in {} cells: {total:?}", kit.groups("cell").count());
    assert_eq!(renames, 1771);
    assert_eq!(total["related_output_pin"], 113);

    // six clock gates name CLK and M0 in state_function; the 24 scan flops repeat their pins in test_cell
    assert_eq!(total["state_function"], 12);
    assert_eq!(total["pin"], 1924);
}

#[test]
fn kit_io_pad_mode_pin_is_renamed_in_its_sdf_cond() {
    let dir = scratch("io");
    let pads = scaledlib::config::pdk_root().expect("PDK_ROOT must be set").join("sky130A/libs.ref/sky130_fd_io/lib");
    let input = pads.join("sky130_ef_io__gpiov2_pad_tt_tt_025C_1v80_3v30.lib");
    let pad = "sky130_ef_io__gpiov2_pad_wrapped";
    let output = dir.join("pad.lib");
    let result = rename_command(&input, pad, "SLOW", "SLOW_MODE", &output);
    assert!(result.status.success(), "{}", text(&result));

    let library = parse_file(&input).unwrap();
    let mut expected = library.clone();
    let mut tally = BTreeMap::new();
    expect_rename(cell_mut(&mut expected, pad), "SLOW", "SLOW_MODE", &mut tally);
    assert_eq!(tally, counts(&[("pin", 1), ("related_pin", 2), ("sdf_cond", 40), ("when", 82)]));
    assert_eq!(printed_counts(&String::from_utf8_lossy(&result.stdout)), tally);
    let written = parse_file(&output).unwrap();
    assert_eq!(first_difference(&expected, &written), None);
    assert_eq!(naming(cell(&written, pad), "SLOW"), None);

    // the kit's file draws one warning of its own, which the renamed file repeats at its own line
    let shown = |log: &str, file: &Path| -> Vec<String> {
        complaints(log)
            .iter()
            .map(|line| {
                let line = line.replace(&file.display().to_string(), "LIB");
                match line.split_once(" line ") {
                    Some((head, tail)) => format!("{head}{}", tail.trim_start_matches(|c: char| c.is_ascii_digit())),
                    None => line,
                }
            })
            .collect()
    };
    let before = opensta(&input, &dir, "input");
    let after = opensta(&output, &dir, "output");
    assert_eq!(shown(&before, &input), ["Warning 1171: LIB, default_fanout_load is 0.0."], "{before}");
    assert_eq!(shown(&after, &output), shown(&before, &input), "{after}");
}

// expressions

/// Every assignment of levels to the names.
fn states(names: &[String]) -> impl Iterator<Item = Vec<(String, bool)>> + '_ {
    (0..1u32 << names.len()).map(move |index| names.iter().enumerate().map(|(bit, name)| (name.clone(), (index >> bit) & 1 == 1)).collect())
}

fn level_of(levels: &[(String, bool)]) -> impl Fn(&str) -> Option<bool> + '_ {
    move |name| levels.iter().find(|(known, _)| known == name).map(|(_, level)| *level)
}

fn kit_expressions(group: &Group, found: &mut BTreeSet<String>, lines: &mut usize) {
    for item in &group.items {
        match item {
            Item::Simple { name, value } if KIT_EXPRESSIONS.contains(&name.as_str()) => {
                found.insert(value.text.clone());
                *lines += 1;
            }
            Item::Group(inner) => kit_expressions(inner, found, lines),
            _ => {}
        }
    }
}

#[test]
fn every_kit_expression_is_written_back_and_renamed_logically_equal() {
    let kit = parse_file(&tt().kit_liberty().expect("PDK_ROOT must be set")).unwrap();
    let mut texts = BTreeSet::new();
    let mut lines = 0;
    for cell in kit.groups("cell") {
        kit_expressions(cell, &mut texts, &mut lines);
    }

    let mut evaluations = 0;
    for text in &texts {
        let expression = Expression::parse(text, Dialect::Liberty).unwrap_or_else(|error| panic!("{error:#}"));
        assert_eq!(&expression.to_string(), text);

        // the project's other parser of Liberty conditions gives the same value in every state
        let condition = parse_condition(text).unwrap();
        let names = expression.names();
        assert_eq!(condition.pins(), names, "{text}");
        let value = |condition: &Condition, levels: &[(String, bool)]| condition.evaluate(levels).unwrap();
        for levels in states(&names) {
            assert_eq!(expression.evaluate(&level_of(&levels)).unwrap(), value(&condition, &levels), "{text} at {levels:?}");
            evaluations += 1;
        }

        for name in &names {
            let mut renamed = expression.clone();
            assert!(renamed.rename(name, "RENAMED") > 0);
            let rewritten = renamed.to_string();
            assert_eq!(rewritten, replace_names(text, name, "RENAMED").0);
            let reread = parse_condition(&rewritten).unwrap();
            for levels in states(&names) {
                let moved: Vec<(String, bool)> =
                    levels.iter().map(|(pin, level)| (if pin == name { "RENAMED".to_string() } else { pin.clone() }, *level)).collect();
                assert_eq!(value(&reread, &moved), value(&condition, &levels), "{text} as {rewritten} at {levels:?}");
                evaluations += 1;
            }
        }
    }
    println!("{lines} expression lines, {} distinct, {evaluations} evaluations", texts.len());
    assert!(texts.len() > 100, "{} expressions", texts.len());
}

/// Every distinct sdf_cond of the kit's I/O libraries, the only ones of the kit that have it.
fn kit_sdf_conditions() -> BTreeSet<String> {
    let folder = scaledlib::config::pdk_root().expect("PDK_ROOT must be set").join("sky130A/libs.ref/sky130_fd_io/lib");
    let mut found = BTreeSet::new();
    for entry in std::fs::read_dir(&folder).unwrap_or_else(|error| panic!("{}: {error}", folder.display())) {
        let path = entry.unwrap().path();
        if path.extension().is_none_or(|extension| extension != "lib") {
            continue;
        }
        for line in std::fs::read_to_string(&path).unwrap().lines() {
            let Some(rest) = line.trim_start().strip_prefix("sdf_cond") else { continue };
            if !rest.trim_start().starts_with(':') {
                continue;
            }
            let (Some(start), Some(end)) = (rest.find('"'), rest.rfind('"')) else { panic!("{}: {line}", path.display()) };
            found.insert(rest[start + 1..end].to_string());
        }
    }
    found
}

// the kit's sdf_cond are PIN==1'bV terms joined by &, which this reads without the parser
fn conjunction(text: &str, levels: &[(String, bool)]) -> bool {
    text.split('&').all(|term| {
        let (pin, constant) = term.split_once("==").unwrap_or_else(|| panic!("{text}"));
        let high = match constant.trim() {
            "1'b1" => true,
            "1'b0" => false,
            other => panic!("{text} compares with {other}"),
        };
        level_of(levels)(pin.trim()).unwrap() == high
    })
}

#[test]
fn every_kit_sdf_cond_is_written_back_and_renamed_logically_equal() {
    let texts = kit_sdf_conditions();
    assert_eq!(texts.len(), 93);
    for text in &texts {
        let expression = Expression::parse(text, Dialect::Verilog).unwrap_or_else(|error| panic!("{error:#}"));
        assert_eq!(&expression.to_string(), text);
        let names = expression.names();
        for levels in states(&names) {
            assert_eq!(expression.evaluate(&level_of(&levels)).unwrap(), conjunction(text, &levels), "{text} at {levels:?}");
        }
        for name in &names {
            let mut renamed = expression.clone();
            assert_eq!(renamed.rename(name, "RENAMED"), 1, "{text}");
            let rewritten = renamed.to_string();
            assert_eq!(rewritten, replace_names(text, name, "RENAMED").0);
            for levels in states(&names) {
                let moved: Vec<(String, bool)> =
                    levels.iter().map(|(pin, level)| (if pin == name { "RENAMED".to_string() } else { pin.clone() }, *level)).collect();
                assert_eq!(conjunction(&rewritten, &moved), conjunction(text, &levels), "{rewritten}");
            }
        }
    }
}

#[test]
fn garbled_expressions_fail_naming_their_text() {
    for (text, dialect) in [
        ("CLK&D&!", Dialect::Liberty),
        ("(CLK*M0", Dialect::Liberty),
        ("A_N == 1'b1", Dialect::Liberty),
        ("A ! B", Dialect::Verilog),
        ("DM[2]==1'b0 & & SLOW==1'b0", Dialect::Verilog),
        ("DM[2]==1'bz", Dialect::Verilog),
    ] {
        let error = Expression::parse(text, dialect).unwrap_err().to_string();
        assert!(error.contains(&format!("'{text}'")), "{error}");
    }
}

#[test]
fn a_name_that_is_a_prefix_of_another_is_renamed_alone() {
    let mut expression = Expression::parse("(A&!A_N) | (A' A_N) + AA", Dialect::Liberty).unwrap();
    assert_eq!(expression.rename("A", "B"), 2);
    assert_eq!(expression.to_string(), "(B&!A_N) | (B' A_N) + AA");
    let mut expression = Expression::parse("A_N == 1'b1 && A === 1'b0", Dialect::Verilog).unwrap();
    assert_eq!(expression.rename("A", "B"), 1);
    assert_eq!(expression.to_string(), "A_N == 1'b1 && B === 1'b0");
}

// hand cases, one rename each: (file, cell, from, to, every value expected to change)
type Case = (&'static str, &'static str, &'static str, &'static str, &'static [(&'static str, &'static str, &'static str)]);

const CASES: [Case; 19] = [
    (STATETABLE, "clock_gate", "A", "B", &[
        ("when", "!CLK&GATE&!A&A_N", "!CLK&GATE&!B&A_N"),
        ("pin", "A", "B"),
        ("function", "(A&!A_N) | (A' A_N)", "(B&!A_N) | (B' A_N)"),
        ("related_pin", "A A_N", "B A_N"),
    ]),
    (STATETABLE, "clock_gate", "A_N", "AN", &[
        ("when", "!CLK&GATE&!A&A_N", "!CLK&GATE&!A&AN"),
        ("pin", "A_N", "AN"),
        ("function", "(A&!A_N) | (A' A_N)", "(A&!AN) | (A' AN)"),
        ("related_pin", "A A_N", "A AN"),
    ]),
    (STATETABLE, "clock_gate", "CLK", "CK", &[
        ("when", "!CLK&GATE&!A&A_N", "!CK&GATE&!A&A_N"),
        ("pin", "CLK", "CK"),
        ("related_pin", "CLK", "CK"),
        ("state_function", "(CLK*M0)", "(CK*M0)"),
        ("related_pin", "CLK", "CK"),
        ("statetable", "CLK GATE, M0", "CK GATE, M0"),
    ]),
    (STATETABLE, "clock_gate", "GATE", "EN", &[
        ("when", "!CLK&GATE&!A&A_N", "!CLK&EN&!A&A_N"),
        ("pin", "GATE", "EN"),
        ("statetable", "CLK GATE, M0", "CLK EN, M0"),
    ]),
    (STATETABLE, "clock_gate", "M0", "LATCHED", &[
        ("state_function", "(CLK*M0)", "(CLK*LATCHED)"),
        ("pin", "M0", "LATCHED"),
        ("internal_node", "M0", "LATCHED"),
        ("statetable", "CLK GATE, M0", "CLK GATE, LATCHED"),
    ]),
    (KINDS, "flop", "A", "B", &[
        ("next_state", "(D&!A_N) | (A&A_N)", "(D&!A_N) | (B&A_N)"),
        ("pin", "A", "B"),
        ("when_end", "A", "B"),
        ("sdf_cond_end", "A == 1'b1", "B == 1'b1"),
    ]),
    (KINDS, "flop", "A_N", "SEL", &[
        ("next_state", "(D&!A_N) | (A&A_N)", "(D&!SEL) | (A&SEL)"),
        ("when", "!A_N", "!SEL"),
        ("sdf_cond", "A_N == 1'b0", "SEL == 1'b0"),
        ("when", "A_N", "SEL"),
        ("sdf_cond", "A_N == 1'b1", "SEL == 1'b1"),
        ("pin", "A_N", "SEL"),
    ]),
    (KINDS, "flop", "CK", "CLK", &[
        ("clocked_on", "CK", "CLK"),
        ("clocked_on_also", "!CK", "!CLK"),
        ("pin", "CK", "CLK"),
        ("related_pin", "CK", "CLK"),
        ("related_pin", "CK", "CLK"),
        ("related_pin", "CK", "CLK"),
        ("related_pin", "CK", "CLK"),
        ("related_pin", "CK", "CLK"),
        ("related_pin", "CK", "CLK"),
    ]),
    (KINDS, "flop", "D", "DATA", &[
        ("next_state", "(D&!A_N) | (A&A_N)", "(DATA&!A_N) | (A&A_N)"),
        ("pin", "D", "DATA"),
        ("when_start", "D", "DATA"),
        ("sdf_cond_start", "D == 1'b1", "DATA == 1'b1"),
    ]),
    (KINDS, "flop", "Q", "QO", &[("related_output_pin", "Q", "QO"), ("pin", "Q", "QO")]),
    (KINDS, "flop", "R", "RESET", &[("clear", "!R", "!RESET"), ("pin", "R", "RESET"), ("x_function", "!R & !S", "!RESET & !S")]),
    (KINDS, "flop", "S", "SET", &[("preset", "!S", "!SET"), ("pin", "S", "SET"), ("x_function", "!R & !S", "!R & !SET")]),
    (KINDS, "latch", "A", "DATA", &[("data_in", "A", "DATA"), ("pin", "A", "DATA"), ("related_pin", "A", "DATA")]),
    (KINDS, "latch", "G", "GATE", &[("enable", "G & !A_N", "GATE & !A_N"), ("pin", "G", "GATE"), ("related_pin", "G", "GATE")]),
    (KINDS, "latch", "G2", "GATE2", &[("enable_also", "G2", "GATE2"), ("pin", "G2", "GATE2")]),
    (KINDS, "buffer_3s", "A_N", "OE_N", &[
        ("pin", "A_N", "OE_N"),
        ("three_state", "A_N", "OE_N"),
        ("related_pin", "A_N", "OE_N"),
        ("when", "!A_N", "!OE_N"),
    ]),
    (KINDS, "buffer_3s", "A", "I", &[("pin", "A", "I"), ("function", "A", "I"), ("related_pin", "A", "I"), ("related_pin", "A", "I")]),
    (KINDS, "bundle_cell", "A", "B", &[
        ("members", "A, A_N", "B, A_N"),
        ("pin", "A", "B"),
        ("function", "A A_N", "B A_N"),
        ("related_pin", "A", "B"),
    ]),
    (KINDS, "bus_cell", "E", "EN", &[
        ("pin", "E", "EN"),
        ("function", "D & E", "D & EN"),
        ("related_bus_pins", "E", "EN"),
        ("function", "D[1] | E", "D[1] | EN"),
        ("related_pin", "E D[1]", "EN D[1]"),
    ]),
];

#[test]
fn every_kind_of_reference_is_rewritten_in_the_hand_cases() {
    let mut kinds = BTreeSet::new();
    for (index, (file, cell_name, from, to, expected)) in CASES.iter().enumerate() {
        let dir = scratch(&format!("kind-{index}"));
        let output = dir.join("renamed.lib");
        let result = rename_command(&root(file), cell_name, from, to, &output);
        assert!(result.status.success(), "{cell_name} {from}: {}", text(&result));

        let input = parse_file(&root(file)).unwrap();
        let written = parse_file(&output).unwrap();
        let found = changes(&input, &written);
        let expected: Vec<(String, String, String)> =
            expected.iter().map(|(kind, old, new)| (kind.to_string(), old.to_string(), new.to_string())).collect();
        assert_eq!(found, expected, "{cell_name} {from} to {to}");
        kinds.extend(found.iter().map(|(kind, _, _)| kind.clone()));

        // the command's count of each kind, the test's own expected tree, and no old name left
        let mut tally = BTreeMap::new();
        let mut again = input.clone();
        expect_rename(cell_mut(&mut again, cell_name), from, to, &mut tally);
        assert_eq!(first_difference(&again, &written), None, "{cell_name} {from}");
        assert_eq!(printed_counts(&String::from_utf8_lossy(&result.stdout)), tally, "{cell_name} {from}");
        assert_eq!(naming(cell(&written, cell_name), from), None, "{cell_name} {from}");

        assert_opensta_agrees(&dir, &root(file), &output, &[(cell_name, from, to)]);
    }

    // every naming attribute, pin, statetable and members is met; the ff and latch arguments are
    // taken in storage_group_arguments_follow_a_pin_of_the_same_name
    let listed: BTreeSet<String> = NAMING_ATTRIBUTES.iter().map(|kind| kind.to_string()).chain(["pin".into(), "statetable".into(), "members".into()]).collect();
    assert_eq!(kinds, listed);
}

#[test]
fn library_api_changes_only_the_named_cell() {
    let library = parse_file(&root(KINDS)).unwrap();
    let renamed = rename_pin(&library, "latch", "G", "GATE").unwrap();
    assert_eq!(renamed.items.len(), library.items.len());
    for (before, after) in library.items.iter().zip(&renamed.items) {
        match (before, after) {
            (Item::Group(old), Item::Group(_)) if old.kind == "cell" && old.name() == Some("latch") => assert_ne!(before, after),
            _ => assert_eq!(before, after),
        }
    }
}

#[test]
fn storage_group_arguments_follow_a_pin_of_the_same_name() {
    let mut library = parse_file(&root(KINDS)).unwrap();
    for (cell_name, storage) in [("flop", "ff"), ("latch", "latch")] {
        let mut internal = Group::new("pin", vec![Value::quoted("IQ")]);
        internal.set_attr("direction", Value::quoted("internal"));
        let before = cell_mut(&mut library, cell_name);
        before.push_group(internal);

        let (renamed, rewritten) = rename_cell_pin(before, "IQ", "STATE").unwrap();
        let found = changes(before, &renamed);
        let expected = [(storage, "IQ, IQ_N", "STATE, IQ_N"), ("function", "IQ", "STATE"), ("pin", "IQ", "STATE")];
        assert_eq!(found, expected.map(|(kind, old, new)| (kind.to_string(), old.to_string(), new.to_string())));
        assert_eq!(rewritten, counts(&[(storage, 1), ("function", 1), ("pin", 1)]));
    }
}

// refusals

fn assert_refused(dir: &Path, lib: &Path, cell: &str, from: &str, to: &str, needles: &[&str]) {
    let output = dir.join("refused.lib");
    let _ = std::fs::remove_file(&output);
    let result = rename_command(lib, cell, from, to, &output);
    let error = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success(), "{cell} {from} to {to}: {}", text(&result));
    for needle in needles.iter().chain(&[cell, from, to]) {
        assert!(error.contains(needle), "{cell} {from} to {to}: no '{needle}' in {error}");
    }
    assert!(!output.exists(), "{cell} {from} to {to}");

    // an output that was there stays as it was
    std::fs::write(&output, "kept\n").unwrap();
    let result = rename_command(lib, cell, from, to, &output);
    assert!(!result.status.success());
    assert_eq!(std::fs::read_to_string(&output).unwrap(), "kept\n", "{cell} {from} to {to}");
    let left: Vec<_> = std::fs::read_dir(dir).unwrap().map(|entry| entry.unwrap().file_name()).filter(|name| name.to_string_lossy().ends_with(".tmp")).collect();
    assert!(left.is_empty(), "{left:?}");
}

#[test]
fn refused_renames_write_nothing() {
    let dir = scratch("refused");
    let (statetable, kinds) = (root(STATETABLE), root(KINDS));
    let cases: [(&Path, &str, &str, &str, &[&str]); 14] = [
        (&statetable, "clock_gate", "A", "A_N", &["already has a pin named A_N"]),
        (&statetable, "clock_gate", "A", "VPWR", &["already has a pg_pin named VPWR"]),
        (&statetable, "clock_gate", "A", "M0", &["already has a pin named M0"]),
        (&kinds, "flop", "A", "IQ_N", &["already has a storage internal node named IQ_N"]),
        (&kinds, "bundle_cell", "Y", "AB", &["already has a bundle named AB"]),
        (&kinds, "bus_cell", "E", "D", &["already has a bus named D"]),
        (&statetable, "clock_gate", "B", "C", &["has no pin B"]),
        (&statetable, "clock_gate", "VPWR", "VDD", &["VPWR is a pg_pin, not a pin"]),
        (&kinds, "flop", "IQ", "STATE", &["IQ is a storage internal node, not a pin"]),
        (&kinds, "bus_cell", "D[1]", "D1", &["D[1] is a bit of a bus"]),
        (&kinds, "bus_cell", "D", "DATA", &["D is a bus, not a pin"]),
        (&statetable, "nokit_cell", "A", "B", &["nokit_cell is not in library rename_statetable"]),
        (&statetable, "clock_gate", "A", "A B", &["'A B' is not a plain pin name"]),
        (&statetable, "clock_gate", "A", "A", &["the two names are the same"]),
    ];
    for (lib, cell, from, to, needles) in cases {
        assert_refused(&dir, lib, cell, from, to, needles);
    }
}

#[test]
fn a_statetable_node_is_refused_as_the_new_name() {
    let mut library = parse_file(&root(STATETABLE)).unwrap();
    let gate = cell_mut(&mut library, "clock_gate");
    gate.items.retain(|item| !matches!(item, Item::Group(pin) if pin.kind == "pin" && pin.name() == Some("M0")));
    let error = format!("{:#}", rename_cell_pin(gate, "A", "M0").unwrap_err());
    assert!(error.contains("already has a statetable internal node named M0"), "{error}");
}

/// The statetable case with one value of pin Y of clock_gate set.
fn edited_case(dir: &Path, name: &str, attribute: &str, text: &str) -> PathBuf {
    let mut library = parse_file(&root(STATETABLE)).unwrap();
    library.items.insert(0, Item::Define(vec![Value::bare("pin_note"), Value::bare("pin"), Value::bare("string")]));
    let pin = cell_mut(&mut library, "clock_gate").group_mut("pin", "Y").unwrap();
    pin.set_attr(attribute, Value::quoted(text));
    let path = dir.join(name);
    std::fs::write(&path, write_library(&library)).unwrap();
    path
}

#[test]
fn a_reference_outside_the_rewrite_list_is_refused() {
    let dir = scratch("left-over");
    let note = edited_case(&dir, "note.lib", "pin_note", "A");
    assert_refused(&dir, &note, "clock_gate", "A", "B", &["pin_note \"A\"", "pin (\"Y\")", "still names A after the rewrite"]);

    // the same file with another pin renamed is taken
    let output = dir.join("other.lib");
    let result = rename_command(&note, "clock_gate", "GATE", "EN", &output);
    assert!(result.status.success(), "{}", text(&result));
}

#[test]
fn a_new_name_already_in_use_is_refused() {
    let dir = scratch("in-use");
    let used = edited_case(&dir, "used.lib", "pin_note", "spare B");
    assert_refused(&dir, &used, "clock_gate", "A", "B", &["B is already named by pin_note \"spare B\""]);
}

#[test]
fn a_garbled_expression_is_refused_by_its_text() {
    let dir = scratch("garbled");
    let garbled = edited_case(&dir, "garbled.lib", "function", "(A&!A_N) |");
    assert_refused(&dir, &garbled, "clock_gate", "A", "B", &["function in", "pin (\"Y\")", "'(A&!A_N) |'"]);

    // a garbled expression that does not name the pin stops the rename as well
    assert_refused(&dir, &garbled, "clock_gate", "GATE", "EN", &["'(A&!A_N) |'"]);
}

#[test]
fn statetable_inputs_and_power_expressions_are_rewritten() {
    let mut library = parse_file(&root(STATETABLE)).unwrap();
    let gate = cell_mut(&mut library, "clock_gate");
    gate.group_mut("pin", "M0").unwrap().set_attr("input_map", Value::quoted("CLK GATE"));
    let output = gate.group_mut("pin", "GCLK").unwrap();
    output.set_attr("power_down_function", Value::quoted("(!VPWR + VGND + !GATE)"));
    output.set_attr("switch_function", Value::quoted("!GATE"));
    gate.group_mut("pg_pin", "VPWR").unwrap().set_attr("pg_function", Value::quoted("VPWR & GATE"));
    let before = gate.clone();

    let (renamed, rewritten) = rename_cell_pin(&before, "GATE", "EN").unwrap();
    let expected = [
        ("when", "!CLK&GATE&!A&A_N", "!CLK&EN&!A&A_N"),
        ("pg_function", "VPWR & GATE", "VPWR & EN"),
        ("pin", "GATE", "EN"),
        ("power_down_function", "(!VPWR + VGND + !GATE)", "(!VPWR + VGND + !EN)"),
        ("switch_function", "!GATE", "!EN"),
        ("input_map", "CLK GATE", "CLK EN"),
        ("statetable", "CLK GATE, M0", "CLK EN, M0"),
    ];
    assert_eq!(changes(&before, &renamed), expected.map(|(kind, old, new)| (kind.to_string(), old.to_string(), new.to_string())));
    assert_eq!(rewritten.values().sum::<usize>(), expected.len());
}
