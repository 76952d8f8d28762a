use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use sha2::{Digest, Sha256};

use scaledlib::liberty::{Group, Item, MergeInput, Value, first_difference, merge, parse_file, write_library};

use crate::common::run_dir;

const BASE: &str = "tests/cases/merge/base.lib";
const GARBLED: &str = "tests/cases/merge/garbled.lib";
const TT: &str = "lib/scaledlib_hd__tt_025C_1v80.lib";
const TT_3Y: &str = "lib/scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib";
const TT_10Y: &str = "lib/scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib";
const SS: &str = "lib/scaledlib_hd__ss_100C_1v60.lib";
const SS_10Y: &str = "lib/scaledlib_hd__ss_100C_1v60_nbti10y_sp50.lib";
const SS_DC: &str = "lib/scaledlib_hd__ss_100C_1v60_nbti10y_dc.lib";
const AGEING_ATTRIBUTES: [&str; 6] =
    ["nbti_years", "nbti_signal_probability", "nbti_stress_temperature", "nbti_stress_voltage", "nbti_dvt_ref_mv", "nbti_k"];

// helpers

fn base() -> Group {
    parse_file(Path::new(BASE)).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = run_dir("merge", name);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn write(dir: &Path, name: &str, library: &Group) -> String {
    let path = dir.join(name);
    std::fs::write(&path, write_library(library)).unwrap();
    path.display().to_string()
}

fn run_merge(inputs: &[String], output: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_scaledlib")).arg("merge").args(inputs).arg("-o").arg(output).env("RUST_BACKTRACE", "0").output().unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

/// Runs a merge that must be refused, and returns its message after checking that nothing was written.
fn refused(inputs: &[String], output: &Path) -> String {
    let result = run_merge(inputs, output);
    assert!(!result.status.success(), "{inputs:?} merged");
    assert!(!output.exists(), "{inputs:?} wrote {}", output.display());
    stderr(&result)
}

fn merged(inputs: &[String], output: &Path) -> Group {
    let result = run_merge(inputs, output);
    assert!(result.status.success(), "{inputs:?}: {}", stderr(&result));
    parse_file(output).unwrap()
}

fn with_suffix(file: &str, suffix: &str) -> String {
    format!("{file}:{suffix}")
}

fn strings(files: &[&str]) -> Vec<String> {
    files.iter().map(|file| file.to_string()).collect()
}

fn cell_names(library: &Group) -> Vec<String> {
    library.groups("cell").filter_map(|cell| cell.name()).map(str::to_string).collect()
}

fn template_names(library: &Group) -> Vec<String> {
    library
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Group(group) if group.kind.ends_with("_template") => group.name().map(str::to_string),
            _ => None,
        })
        .collect()
}

fn defines(library: &Group) -> Vec<Vec<String>> {
    library
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Define(values) => Some(values.iter().map(|value| value.text.clone()).collect()),
            _ => None,
        })
        .collect()
}

fn cell_mut<'a>(library: &'a mut Group, name: &str) -> &'a mut Group {
    library.group_mut("cell", name).unwrap()
}

// the header item of that name, simple or complex
fn header_position(library: &Group, attribute: &str) -> usize {
    library
        .items
        .iter()
        .position(|item| matches!(item, Item::Simple { name, .. } | Item::Complex { name, .. } if name == attribute))
        .unwrap_or_else(|| panic!("the base states no {attribute}"))
}

fn with_header(attribute: &str, values: &[Value]) -> Group {
    let mut library = base();
    let at = header_position(&library, attribute);
    library.items[at] = match &library.items[at] {
        Item::Simple { name, .. } => Item::Simple { name: name.clone(), value: values[0].clone() },
        _ => Item::Complex { name: attribute.to_string(), values: values.to_vec() },
    };
    library
}

fn without_header(attribute: &str) -> Group {
    let mut library = base();
    library.items.remove(header_position(&library, attribute));
    library
}

// a case differs from the base in exactly one library item, changed or left out
fn differing_items(case: &Group) -> usize {
    let base = base();
    assert_eq!(case.args, base.args);
    if case.items.len() == base.items.len() {
        return case.items.iter().zip(&base.items).filter(|(a, b)| a != b).count();
    }
    let one_left_out = case.items.len() + 1 == base.items.len()
        && (0..base.items.len()).any(|k| {
            let mut shorter = base.items.clone();
            shorter.remove(k);
            shorter == case.items
        });
    if one_left_out { 1 } else { usize::MAX }
}

fn q(text: &str) -> Value {
    Value::quoted(text)
}

fn b(text: &str) -> Value {
    Value::bare(text)
}

// refusals of the header

struct HeaderCase {
    label: &'static str,
    attribute: &'static str,
    // as the base states it, and as the error prints it
    printed: &'static str,
    past: Vec<Value>,
    past_printed: &'static str,
    equal: Vec<Value>,
}

fn header_cases() -> Vec<HeaderCase> {
    let case = |label, attribute, printed, past: Vec<Value>, past_printed, equal: Vec<Value>| HeaderCase {
        label,
        attribute,
        printed,
        past,
        past_printed,
        equal,
    };
    let number = |label, attribute, printed, past, equal| case(label, attribute, printed, vec![b(past)], past, vec![b(equal)]);
    vec![
        case("time_unit", "time_unit", "\"1ns\"", vec![q("1ps")], "\"1ps\"", vec![b("1ns")]),
        case("time_unit_written_1.0ns", "time_unit", "\"1ns\"", vec![q("1.0ns")], "\"1.0ns\"", vec![b("1ns")]),
        case("voltage_unit", "voltage_unit", "\"1V\"", vec![q("1mV")], "\"1mV\"", vec![b("1V")]),
        case("current_unit", "current_unit", "\"1mA\"", vec![q("1uA")], "\"1uA\"", vec![b("1mA")]),
        case("pulling_resistance_unit", "pulling_resistance_unit", "\"1kohm\"", vec![q("1ohm")], "\"1ohm\"", vec![b("1kohm")]),
        case("leakage_power_unit", "leakage_power_unit", "\"1nW\"", vec![q("1pW")], "\"1pW\"", vec![b("1nW")]),
        case("capacitive_load_unit", "capacitive_load_unit", "1.0, \"pf\"", vec![b("1.0"), q("ff")], "1.0, \"ff\"", vec![b("1"), b("pf")]),
        case(
            "capacitive_load_unit_multiplier",
            "capacitive_load_unit",
            "1.0, \"pf\"",
            vec![b("1.01"), q("pf")],
            "1.01, \"pf\"",
            vec![b("1.000"), q("pf")],
        ),
        number("nom_process", "nom_process", "1.0", "1.01", "1"),
        number("nom_voltage", "nom_voltage", "1.8", "1.81", "1.80"),
        number("nom_temperature", "nom_temperature", "25.0", "25.5", "25"),
        number("input_threshold_pct_rise", "input_threshold_pct_rise", "50.0", "50.5", "50"),
        number("input_threshold_pct_fall", "input_threshold_pct_fall", "50.0", "50.5", "50"),
        number("output_threshold_pct_rise", "output_threshold_pct_rise", "50.0", "50.5", "50"),
        number("output_threshold_pct_fall", "output_threshold_pct_fall", "50.0", "50.5", "50"),
        number("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_rise", "20.0", "20.5", "20"),
        number("slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_fall", "20.0", "20.5", "20"),
        number("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_rise", "80.0", "80.5", "80"),
        number("slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_fall", "80.0", "80.5", "80"),
        number("slew_derate_from_library", "slew_derate_from_library", "1.0", "1.01", "1.000"),
    ]
}

#[test]
fn every_compared_attribute_just_past_equal_is_refused_in_both_orders_and_writes_nothing() {
    let dir = scratch("header");
    let output = dir.join("merged.lib");
    let cases = header_cases();
    let attributes: std::collections::BTreeSet<&str> = cases.iter().map(|case| case.attribute).collect();
    assert_eq!(attributes.len(), 18);

    for case in &cases {
        let variant = with_header(case.attribute, &case.past);
        assert_eq!(differing_items(&variant), 1, "{}", case.label);
        let file = write(&dir, &format!("{}.lib", case.label), &variant);

        let message = refused(&[BASE.to_string(), with_suffix(&file, "aged")], &output);
        let expected = format!("{} is {} in {BASE} and {} in {file}", case.attribute, case.printed, case.past_printed);
        assert!(message.contains(&expected), "{}: {message}", case.label);

        let message = refused(&[file.clone(), with_suffix(BASE, "aged")], &output);
        let expected = format!("{} is {} in {file} and {} in {BASE}", case.attribute, case.past_printed, case.printed);
        assert!(message.contains(&expected), "{}: {message}", case.label);
    }
}

#[test]
fn a_compared_attribute_in_one_input_only_is_refused() {
    let dir = scratch("absent");
    let output = dir.join("merged.lib");
    let mut seen = Vec::new();
    for case in header_cases() {
        if seen.contains(&case.attribute) {
            continue;
        }
        seen.push(case.attribute);
        let variant = without_header(case.attribute);
        assert_eq!(differing_items(&variant), 1, "{}", case.attribute);
        let file = write(&dir, &format!("{}.lib", case.attribute), &variant);

        let message = refused(&[BASE.to_string(), with_suffix(&file, "aged")], &output);
        let expected = format!("{} is {} in {BASE} and absent in {file}", case.attribute, case.printed);
        assert!(message.contains(&expected), "{message}");

        let message = refused(&[file.clone(), with_suffix(BASE, "aged")], &output);
        let expected = format!("{} is absent in {file} and {} in {BASE}", case.attribute, case.printed);
        assert!(message.contains(&expected), "{message}");
    }
    assert_eq!(seen.len(), 18);
}

#[test]
fn equal_values_written_otherwise_merge() {
    let dir = scratch("equal");
    let output = dir.join("merged.lib");
    for case in header_cases() {
        let variant = with_header(case.attribute, &case.equal);
        assert_eq!(differing_items(&variant), 1, "{}", case.label);
        let file = write(&dir, &format!("{}.lib", case.label), &variant);
        let library = merged(&[BASE.to_string(), with_suffix(&file, "aged")], &output);
        assert_eq!(library.groups("cell").count(), 6, "{}", case.label);
        std::fs::remove_file(&output).unwrap();
    }
}

#[test]
fn a_refusal_leaves_an_existing_output_unchanged() {
    let dir = scratch("unchanged");
    let output = dir.join("merged.lib");
    std::fs::write(&output, "previous contents\n").unwrap();
    let file = write(&dir, "time_unit.lib", &with_header("time_unit", &[q("1ps")]));
    let result = run_merge(&[BASE.to_string(), with_suffix(&file, "aged")], &output);
    assert!(!result.status.success());
    assert_eq!(std::fs::read_to_string(&output).unwrap(), "previous contents\n");
    assert_eq!(std::fs::read_dir(&dir).unwrap().count(), 2, "a temporary file was left");
}

#[test]
fn every_header_difference_is_named_in_one_message() {
    let dir = scratch("several");
    let mut variant = with_header("nom_voltage", &[b("1.6")]);
    let at = header_position(&variant, "nom_temperature");
    variant.items[at] = Item::Simple { name: "nom_temperature".into(), value: b("100.0") };
    let file = write(&dir, "slow.lib", &variant);
    let message = refused(&[BASE.to_string(), with_suffix(&file, "aged")], &dir.join("merged.lib"));
    assert!(message.contains(&format!("nom_voltage is 1.8 in {BASE} and 1.6 in {file}")), "{message}");
    assert!(message.contains(&format!("nom_temperature is 25.0 in {BASE} and 100.0 in {file}")), "{message}");
}

#[test]
fn a_compared_attribute_stated_twice_is_refused() {
    let dir = scratch("stated-twice");
    let mut variant = base();
    let at = header_position(&variant, "nom_voltage");
    variant.items.insert(at + 1, Item::Simple { name: "nom_voltage".into(), value: b("1.8") });
    let file = write(&dir, "twice.lib", &variant);
    let message = refused(&[BASE.to_string(), with_suffix(&file, "aged")], &dir.join("merged.lib"));
    assert!(message.contains(&format!("{file} states nom_voltage more than once")), "{message}");
}

// refusals of cells, suffixes and inputs

#[test]
fn identical_headers_without_a_suffix_repeat_every_cell() {
    let dir = scratch("repeated");
    let message = refused(&strings(&[BASE, BASE]), &dir.join("merged.lib"));
    assert!(message.contains(&format!("cell inv_1 is in both {BASE} and {BASE}")), "{message}");
}

#[test]
fn a_cell_repeated_after_suffixing_is_refused() {
    let dir = scratch("suffixed-repeat");
    let mut variant = base();
    cell_mut(&mut variant, "inv_1").args = vec![q("inv_1_aged")];
    assert_eq!(differing_items(&variant), 1);
    let file = write(&dir, "renamed.lib", &variant);
    let message = refused(&[file.clone(), with_suffix(BASE, "aged")], &dir.join("merged.lib"));
    assert!(message.contains(&format!("cell inv_1_aged is in both {file} and {BASE}")), "{message}");
}

#[test]
fn a_cell_twice_in_one_input_is_refused() {
    let dir = scratch("twice");
    let mut variant = base();
    cell_mut(&mut variant, "buf_1").args = vec![q("inv_1")];
    let file = write(&dir, "twice.lib", &variant);
    let message = refused(&[with_suffix(BASE, "early"), file.clone()], &dir.join("merged.lib"));
    assert!(message.contains(&format!("cell inv_1 is in {file} twice")), "{message}");
}

#[test]
fn one_suffix_for_two_inputs_is_refused() {
    let dir = scratch("one-suffix");
    let copy = write(&dir, "copy.lib", &base());
    let message = refused(&[BASE.to_string(), with_suffix(BASE, "aged"), with_suffix(&copy, "aged")], &dir.join("merged.lib"));
    assert!(message.contains(&format!("suffix aged is given to both {BASE} and {copy}")), "{message}");
}

#[test]
fn fewer_than_two_inputs_and_bad_suffixes_are_refused() {
    let dir = scratch("inputs");
    let output = dir.join("merged.lib");
    let message = refused(&strings(&[BASE]), &output);
    assert!(message.contains("at least two libraries, and 1 was given"), "{message}");
    let message = refused(&[with_suffix(BASE, "aged")], &output);
    assert!(message.contains("at least two libraries"), "{message}");
    assert!(!run_merge(&[], &output).status.success());
    assert!(!output.exists());

    for suffix in ["", "nbti-3y", "nbti.3y"] {
        let message = refused(&[BASE.to_string(), with_suffix(BASE, suffix)], &output);
        assert!(message.contains(&format!("suffix {suffix:?} of {BASE}:{suffix} is not a plain identifier")), "{message}");
    }

    // the API refuses what the command line can't give
    let single = [MergeInput { library: base(), file: BASE.into(), suffix: None }];
    assert!(format!("{:#}", merge(&single).unwrap_err()).contains("at least two"));
    let bad = [
        MergeInput { library: base(), file: BASE.into(), suffix: None },
        MergeInput { library: base(), file: "second.lib".into(), suffix: Some("x y".into()) },
    ];
    let message = format!("{:#}", merge(&bad).unwrap_err());
    assert!(message.contains("suffix \"x y\" of second.lib"), "{message}");
    let cell = base().group("cell", "inv_1").unwrap().clone();
    let not_library = [
        MergeInput { library: base(), file: BASE.into(), suffix: None },
        MergeInput { library: cell, file: "cell.lib".into(), suffix: Some("aged".into()) },
    ];
    let message = format!("{:#}", merge(&not_library).unwrap_err());
    assert!(message.contains("cell.lib holds cell (\"inv_1\"), not a library group"), "{message}");
}

#[test]
fn a_garbled_or_missing_input_fails_naming_its_file() {
    let dir = scratch("garbled");
    let output = dir.join("merged.lib");
    for inputs in [vec![BASE.to_string(), with_suffix(GARBLED, "aged")], vec![GARBLED.to_string(), with_suffix(BASE, "aged")]] {
        let message = refused(&inputs, &output);
        assert!(message.contains(&format!("{GARBLED}:4:")) && message.contains("closing cell (\"inv_1\")"), "{message}");
    }
    let missing = "tests/cases/merge/nokit.lib";
    let message = refused(&[BASE.to_string(), with_suffix(missing, "aged")], &output);
    assert!(message.contains(&format!("cannot read Liberty file {missing}")), "{message}");
}

// templates and defines

#[test]
fn identical_templates_and_defines_are_kept_once() {
    let dir = scratch("kept-once");
    let library = merged(&[BASE.to_string(), with_suffix(BASE, "aged")], &dir.join("merged.lib"));
    assert_eq!(template_names(&library), ["del_2_2"]);
    assert_eq!(defines(&library), [["drive_class", "cell", "string"]]);
    assert_eq!(cell_names(&library), ["inv_1", "buf_1", "tap_1", "inv_1_aged", "buf_1_aged", "tap_1_aged"]);
}

fn with_template(change: impl Fn(&mut Group)) -> Group {
    let mut library = base();
    let template = library.group_mut("lu_table_template", "del_2_2").unwrap();
    change(template);
    library
}

#[test]
fn a_template_name_with_other_contents_is_refused_in_both_orders() {
    let dir = scratch("template-clash");
    let output = dir.join("merged.lib");
    let wider = with_template(|template| {
        template.items[3] = Item::Complex { name: "index_2".into(), values: vec![q("0.001, 0.02")] };
    });
    let power = with_template(|template| template.kind = "power_lut_template".into());
    for (name, variant, kind) in [("wider", wider, "lu_table_template"), ("power", power, "power_lut_template")] {
        assert_eq!(differing_items(&variant), 1, "{name}");
        let file = write(&dir, &format!("{name}.lib"), &variant);
        let message = refused(&[BASE.to_string(), with_suffix(&file, "aged")], &output);
        let expected = format!("template del_2_2 differs between {BASE} (lu_table_template) and {file} ({kind})");
        assert!(message.contains(&expected), "{message}");
        let message = refused(&[file.clone(), with_suffix(BASE, "aged")], &output);
        let expected = format!("template del_2_2 differs between {file} ({kind}) and {BASE} (lu_table_template)");
        assert!(message.contains(&expected), "{message}");
    }
}

// every table argument of a group, renamed
fn rename_tables(group: &mut Group, from: &str, to: &str) {
    for item in &mut group.items {
        if let Item::Group(inner) = item {
            if inner.name() == Some(from) {
                inner.args[0] = q(to);
            }
            rename_tables(inner, from, to);
        }
    }
}

#[test]
fn a_template_that_a_later_cell_uses_is_carried_and_an_unused_one_is_not() {
    let dir = scratch("template-carried");
    let mut variant = base();
    rename_tables(&mut variant, "del_2_2", "del_2_2_late");
    let mut unused = variant.group("lu_table_template", "del_2_2_late").unwrap().clone();
    unused.args = vec![q("del_9_9")];
    let at = variant.items.iter().position(|item| matches!(item, Item::Group(group) if group.kind == "cell")).unwrap();
    variant.items.insert(at, Item::Group(unused));
    let file = write(&dir, "late.lib", &variant);

    let library = merged(&[BASE.to_string(), with_suffix(&file, "aged")], &dir.join("merged.lib"));
    assert_eq!(template_names(&library), ["del_2_2", "del_2_2_late"]);
    let carried = library.group("lu_table_template", "del_2_2_late").unwrap();
    assert_eq!(Some(carried), variant.group("lu_table_template", "del_2_2_late"));
    // templates stay ahead of the cells
    let template_at = library.items.iter().position(|item| matches!(item, Item::Group(group) if group.name() == Some("del_2_2_late")));
    let cell_at = library.items.iter().position(|item| matches!(item, Item::Group(group) if group.kind == "cell"));
    assert!(template_at < cell_at);
}

#[test]
fn a_define_with_other_contents_is_refused_and_new_ones_are_carried() {
    let dir = scratch("defines");
    let output = dir.join("merged.lib");
    let mut float = base();
    float.items[0] = Item::Define(vec![b("drive_class"), b("cell"), b("float")]);
    assert_eq!(differing_items(&float), 1);
    let file = write(&dir, "float.lib", &float);
    let message = refused(&[BASE.to_string(), with_suffix(&file, "aged")], &output);
    let expected = format!("define drive_class for cell is (drive_class, cell, string) in {BASE} and (drive_class, cell, float) in {file}");
    assert!(message.contains(&expected), "{message}");

    let mut more = base();
    more.items.insert(1, Item::Define(vec![b("nbti_years"), b("cell"), b("float")]));
    more.items.insert(0, Item::Define(vec![b("drive_class"), b("pin"), b("string")]));
    cell_mut(&mut more, "inv_1").set_attr("nbti_years", b("10"));
    let file = write(&dir, "more.lib", &more);
    let library = merged(&[BASE.to_string(), with_suffix(&file, "aged")], &output);
    assert_eq!(defines(&library), [["drive_class", "cell", "string"], ["drive_class", "pin", "string"], ["nbti_years", "cell", "float"]]);
    assert!(library.items[..3].iter().all(|item| matches!(item, Item::Define(_))));
}

// the written library

#[test]
fn the_written_file_is_the_first_header_with_renamed_cells_marked_dont_use() {
    let dir = scratch("written");
    let output = dir.join("base_aged.lib");
    let mut variant = base();
    cell_mut(&mut variant, "buf_1").items.push(Item::Simple { name: "dont_use".into(), value: b("false") });
    let file = write(&dir, "dont_use.lib", &variant);
    let library = merged(&[BASE.to_string(), with_suffix(&file, "aged")], &output);

    // built apart from the program: the base named after the file, then each cell of the second
    // input renamed, with dont_use after its area, first without one, or set where it stood
    let mut expected = base();
    expected.args = vec![q("base_aged")];
    for source in variant.groups("cell") {
        let mut cell = source.clone();
        cell.args = vec![q(&format!("{}_aged", source.name().unwrap()))];
        let dont_use = Item::Simple { name: "dont_use".into(), value: b("true") };
        match source.name().unwrap() {
            "inv_1" => cell.items.insert(1, dont_use),
            "buf_1" => *cell.items.last_mut().unwrap() = dont_use,
            _ => cell.items.insert(0, dont_use),
        }
        expected.push_group(cell);
    }
    assert_eq!(first_difference(&expected, &library), None);
    assert_eq!(first_difference(&library, &expected), None);
    let buf = library.group("cell", "buf_1_aged").unwrap();
    assert_eq!(buf.items.iter().filter(|item| matches!(item, Item::Simple { name, .. } if name == "dont_use")).count(), 1);

    // the header comment names every input with its suffix and its sha256
    let text = std::fs::read_to_string(&output).unwrap();
    let hash = |file: &str| Sha256::digest(std::fs::read(file).unwrap()).iter().map(|byte| format!("{byte:02x}")).collect::<String>();
    assert!(text.starts_with(&format!("/* base_aged: merged by scaledlib {} from 2 libraries", env!("CARGO_PKG_VERSION"))), "{text}");
    let name = |file: &str| Path::new(file).file_name().unwrap().to_string_lossy().into_owned();
    assert!(text.contains(&format!("   {}, no suffix, sha256 {}\n", name(BASE), hash(BASE))), "{text}");
    assert!(text.contains(&format!("   {}, suffix aged, sha256 {}\n", name(&file), hash(&file))), "{text}");
}

// the committed libraries

fn is_dont_use(cell: &Group) -> bool {
    cell.attr("dont_use") == Some(&b("true"))
}

fn has_ageing(cell: &Group) -> bool {
    AGEING_ATTRIBUTES.iter().all(|name| cell.attr(name).is_some())
}

// the source cell again: dont_use dropped and the suffix taken off
fn unmarked(cell: &Group, suffix: &str) -> Group {
    let mut source = cell.clone();
    let name = cell.name().unwrap().strip_suffix(&format!("_{suffix}")).unwrap();
    source.args = vec![q(name)];
    source.items.retain(|item| !matches!(item, Item::Simple { name, .. } if name == "dont_use"));
    source
}

#[test]
fn the_tt_set_holds_eighteen_cells_and_matches_its_inputs_item_by_item() {
    let dir = scratch("tt");
    let output = dir.join("scaledlib_hd__tt_025C_1v80_nbti.lib");
    let inputs = [TT.to_string(), with_suffix(TT_3Y, "nbti3y_sp50"), with_suffix(TT_10Y, "nbti10y_sp50")];
    let library = merged(&inputs, &output);
    let fresh = parse_file(Path::new(TT)).unwrap();
    let aged = [(parse_file(Path::new(TT_3Y)).unwrap(), "nbti3y_sp50"), (parse_file(Path::new(TT_10Y)).unwrap(), "nbti10y_sp50")];

    let cells: Vec<&Group> = library.groups("cell").collect();
    assert_eq!(cells.len(), 18);
    assert_eq!(cells.iter().filter(|cell| is_dont_use(cell) && has_ageing(cell)).count(), 12);
    for cell in &cells[..6] {
        assert!(cell.attr("dont_use").is_none() && !AGEING_ATTRIBUTES.iter().any(|name| cell.attr(name).is_some()));
        assert_eq!(Some(*cell), fresh.group("cell", cell.name().unwrap()));
    }
    for (k, (source, suffix)) in aged.iter().enumerate() {
        for (cell, original) in cells[6 + 6 * k..12 + 6 * k].iter().zip(source.groups("cell")) {
            assert_eq!(cell.name().unwrap(), format!("{}_{suffix}", original.name().unwrap()));
            assert_eq!(&unmarked(cell, suffix), original);
        }
    }

    // expected tree: the fresh header named after the file, the aged defines first, the
    // templates that only aged cells use after the fresh ones, then the cells in input order
    let mut expected = fresh.clone();
    expected.args = vec![q("scaledlib_hd__tt_025C_1v80_nbti")];
    let aged_defines: Vec<Item> = aged[0].0.items.iter().filter(|item| matches!(item, Item::Define(_))).cloned().collect();
    assert_eq!(aged_defines.len(), 6);
    assert!(defines(&fresh).is_empty());
    expected.items.splice(0..0, aged_defines);
    let last_template = expected.items.iter().rposition(|item| matches!(item, Item::Group(group) if group.kind == "lu_table_template")).unwrap();
    let mut carried = Vec::new();
    for (source, _) in &aged {
        for template in source.groups("lu_table_template") {
            let name = template.name().unwrap();
            if fresh.group("lu_table_template", name).is_none() && !carried.iter().any(|item: &Item| matches!(item, Item::Group(group) if group.name() == Some(name))) {
                carried.push(Item::Group(template.clone()));
            }
        }
    }
    assert!(!carried.is_empty());
    expected.items.splice(last_template + 1..last_template + 1, carried);
    for (source, suffix) in &aged {
        for original in source.groups("cell") {
            let mut cell = original.clone();
            cell.args = vec![q(&format!("{}_{suffix}", original.name().unwrap()))];
            assert_eq!(cell.items[0], Item::Simple { name: "area".into(), value: original.attr("area").unwrap().clone() });
            cell.items.insert(1, Item::Simple { name: "dont_use".into(), value: b("true") });
            expected.push_group(cell);
        }
    }
    assert_eq!(first_difference(&expected, &library), None);
    assert_eq!(expected, library);

    // OpenSTA reads it whole, with no warning
    let (cells, dont_use, log) = opensta(&output);
    assert_eq!((cells, dont_use), (18, 12), "{log}");
    assert_eq!(complaints(&log), Vec::<&str>::new(), "{log}");
}

#[test]
fn the_ss_set_holds_eighteen_cells() {
    let dir = scratch("ss");
    let inputs = [SS.to_string(), with_suffix(SS_10Y, "nbti10y_sp50"), with_suffix(SS_DC, "nbti10y_dc")];
    let library = merged(&inputs, &dir.join("scaledlib_hd__ss_100C_1v60_nbti.lib"));
    let cells: Vec<&Group> = library.groups("cell").collect();
    assert_eq!(cells.len(), 18);
    assert_eq!(cells.iter().filter(|cell| is_dont_use(cell) && has_ageing(cell)).count(), 12);
    assert_eq!(cells[17].name(), Some("sky130_fd_sc_hd__mux2i_1_nbti10y_dc"));
}

#[test]
fn tt_with_ss_is_refused_naming_the_nominal_voltage_and_temperature() {
    let dir = scratch("tt-ss");
    let message = refused(&[TT.to_string(), with_suffix(SS_10Y, "nbti10y_sp50")], &dir.join("merged.lib"));
    assert!(message.contains(&format!("nom_voltage is 1.8000000000 in {TT} and 1.6000000000 in {SS_10Y}")), "{message}");
    assert!(message.contains(&format!("nom_temperature is 25.000000000 in {TT} and 100.00000000 in {SS_10Y}")), "{message}");
}

// OpenSTA

fn complaints(log: &str) -> Vec<&str> {
    log.lines().filter(|line| line.to_ascii_lowercase().contains("warning") || line.to_ascii_lowercase().contains("error")).collect()
}

// number of cells and of dont_use cells that OpenSTA reads, and its log
fn opensta(library: &Path) -> (usize, usize, String) {
    let dir = library.parent().unwrap();
    let name = library.file_name().unwrap().to_str().unwrap();
    let script = format!("{name}.tcl");
    let commands = format!(
        "read_liberty {{{name}}}\nputs \"cells [llength [get_lib_cells */*]]\"\nputs \"dont_use [llength [get_lib_cells -filter dont_use */*]]\"\n"
    );
    std::fs::write(dir.join(&script), commands).unwrap();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-threads", "1", "-exit", &script])
        .current_dir(dir)
        .output()
        .expect("OpenSTA (sta) could not be started");
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{log}");
    let count = |label: &str| {
        let lines: Vec<&str> = log.lines().filter_map(|line| line.strip_prefix(label)).collect();
        assert_eq!(lines.len(), 1, "{log}");
        lines[0].parse::<usize>().unwrap()
    };
    let counts = (count("cells "), count("dont_use "));
    (counts.0, counts.1, log)
}

#[test]
fn a_dont_use_that_opensta_does_not_read_is_caught() {
    let dir = scratch("opensta-control");
    let good = dir.join("good.lib");
    merged(&[TT.to_string(), with_suffix(TT_10Y, "nbti10y_sp50")], &good);
    let (cells, dont_use, log) = opensta(&good);
    assert_eq!((cells, dont_use), (12, 6), "{log}");
    assert_eq!(complaints(&log), Vec::<&str>::new(), "{log}");

    let bad = dir.join("bad.lib");
    std::fs::write(&bad, std::fs::read_to_string(&good).unwrap().replace("dont_use : true", "dont_use : maybe")).unwrap();
    let (_, dont_use, log) = opensta(&bad);
    assert_eq!(dont_use, 0, "{log}");
    assert_eq!(complaints(&log).len(), 6, "{log}");
}

// header items that a later cell names

/// The tt library with einvn_1's VPWR on voltage KAPWR, declared in its header at `volts`.
fn kapwr_library(volts: Option<&str>) -> Group {
    let mut other = parse_file(Path::new(TT)).unwrap();
    if let Some(volts) = volts {
        let at = header_position(&other, "voltage_map");
        other.items.insert(at, Item::Complex { name: "voltage_map".to_string(), values: vec![q("KAPWR"), b(volts)] });
    }
    let cell = cell_mut(&mut other, "sky130_fd_sc_hd__einvn_1");
    let Some(Item::Group(power)) = cell.items.iter_mut().find(|item| matches!(item, Item::Group(group) if group.kind == "pg_pin" && group.name() == Some("VPWR"))) else {
        panic!("einvn_1 has no pg_pin VPWR");
    };
    for item in power.items.iter_mut() {
        if let Item::Simple { name, value } = item
            && name == "voltage_name"
        {
            *value = q("KAPWR");
        }
    }
    other
}

#[test]
fn a_voltage_that_a_later_cell_names_is_refused_when_it_clashes_or_is_declared_nowhere() {
    for (first, second, expected) in [
        (kapwr_library(Some("1.8000000000")), kapwr_library(Some("1.6000000000")), "voltage_map KAPWR differs between first.lib and kapwr.lib"),
        (
            parse_file(Path::new(TT)).unwrap(),
            kapwr_library(None),
            "cell sky130_fd_sc_hd__einvn_1 of kapwr.lib names voltage_name KAPWR, and the header of kapwr.lib has no voltage_map KAPWR",
        ),
    ] {
        let inputs = [
            MergeInput { library: first, file: "first.lib".to_string(), suffix: None },
            MergeInput { library: second, file: "kapwr.lib".to_string(), suffix: Some("kapwr".to_string()) },
        ];
        let error = format!("{:#}", merge(&inputs).unwrap_err());
        assert!(error.contains(expected), "{error}");
    }

    // the same voltage in both headers merges, and stands once
    let inputs = [
        MergeInput { library: kapwr_library(Some("1.8000000000")), file: "first.lib".to_string(), suffix: None },
        MergeInput { library: kapwr_library(Some("1.8000000000")), file: "kapwr.lib".to_string(), suffix: Some("kapwr".to_string()) },
    ];
    let merged = merge(&inputs).unwrap();
    let count = merged.items.iter().filter(|item| matches!(item, Item::Complex { name, values } if name == "voltage_map" && values[0].text == "KAPWR")).count();
    assert_eq!(count, 1);
}

#[test]
fn a_bus_type_that_a_later_cell_names_is_carried_or_refused_when_it_clashes() {
    let bus_type = Group {
        kind: "type".to_string(),
        args: vec![b("bus2")],
        items: vec![
            Item::Simple { name: "base_type".to_string(), value: b("array") },
            Item::Simple { name: "data_type".to_string(), value: b("bit") },
            Item::Simple { name: "bit_width".to_string(), value: b("2") },
            Item::Simple { name: "bit_from".to_string(), value: b("1") },
            Item::Simple { name: "bit_to".to_string(), value: b("0") },
        ],
    };
    let with_bus = |width: &str| {
        let mut library = base();
        let mut declared = bus_type.clone();
        declared.items[2] = Item::Simple { name: "bit_width".to_string(), value: b(width) };
        let at = library.items.iter().position(|item| matches!(item, Item::Group(group) if group.kind == "cell")).unwrap();
        library.items.insert(at, Item::Group(declared));
        let cell = cell_mut(&mut library, "inv_1");
        cell.items.push(Item::Group(Group {
            kind: "bus".to_string(),
            args: vec![q("D")],
            items: vec![Item::Simple { name: "bus_type".to_string(), value: q("bus2") }, Item::Simple { name: "direction".to_string(), value: b("input") }],
        }));
        library
    };
    let inputs = [
        MergeInput { library: with_bus("3"), file: "a.lib".to_string(), suffix: None },
        MergeInput { library: with_bus("2"), file: "b.lib".to_string(), suffix: Some("aged".to_string()) },
    ];
    let error = format!("{:#}", merge(&inputs).unwrap_err());
    assert!(error.contains("type bus2 differs between a.lib and b.lib"), "{error}");

    // a first header without the type takes it from the later input, ahead of the cells
    let inputs = [
        MergeInput { library: base(), file: "a.lib".to_string(), suffix: None },
        MergeInput { library: with_bus("2"), file: "b.lib".to_string(), suffix: Some("aged".to_string()) },
    ];
    let merged = merge(&inputs).unwrap();
    let at = merged.items.iter().position(|item| matches!(item, Item::Group(group) if group.kind == "type")).expect("the type is carried");
    assert_eq!(merged.items[at], Item::Group(with_bus("2").group("type", "bus2").unwrap().clone()));
    assert!(merged.items[at + 1..].iter().all(|item| !matches!(item, Item::Group(group) if group.kind != "cell")));
}

#[test]
fn a_voltage_map_that_a_later_cell_names_is_carried() {
    let fresh = parse_file(Path::new(TT)).unwrap();
    let other = kapwr_library(Some("1.8000000000"));

    let inputs = [
        MergeInput { library: fresh, file: TT.to_string(), suffix: None },
        MergeInput { library: other, file: "kapwr.lib".to_string(), suffix: Some("kapwr".to_string()) },
    ];
    let merged = merge(&inputs).expect("the merge was refused");
    let carried = merged.items.iter().any(|item| matches!(item, Item::Complex { name, values } if name == "voltage_map" && values[0].text == "KAPWR"));
    assert!(carried, "sky130_fd_sc_hd__einvn_1_kapwr names voltage KAPWR, and the merged header declares no voltage_map for it");
}
