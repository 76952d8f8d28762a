use std::path::Path;
use std::process::Command;

use scaledlib::liberty::{Group, Item, Value, first_difference, parse_file, round_trip, subset, write_library};

fn library() -> Group {
    parse_file(Path::new("tests/cases/subset/three_cells.lib")).unwrap()
}

fn names(cells: &[&str]) -> Vec<String> {
    cells.iter().map(|cell| cell.to_string()).collect()
}

fn cell_names(library: &Group) -> Vec<String> {
    library.groups("cell").filter_map(|cell| cell.name()).map(str::to_string).collect()
}

// the first group of a kind, searched depth first
fn find_mut<'a>(group: &'a mut Group, kind: &str) -> &'a mut Group {
    let position = group
        .items
        .iter()
        .position(|item| matches!(item, Item::Group(inner) if inner.kind == kind || contains(inner, kind)))
        .unwrap_or_else(|| panic!("no {kind} group"));
    let Item::Group(inner) = &mut group.items[position] else { unreachable!() };
    if inner.kind == kind { inner } else { find_mut(inner, kind) }
}

fn contains(group: &Group, kind: &str) -> bool {
    group.items.iter().any(|item| matches!(item, Item::Group(inner) if inner.kind == kind || contains(inner, kind)))
}

#[test]
fn subset_keeps_library_order_and_every_other_item() {
    let library = library();
    let kept = subset(&library, &names(&["gamma", "alpha"])).unwrap();
    assert_eq!(cell_names(&kept), ["alpha", "gamma"]);
    let others = |group: &Group| -> Vec<Item> {
        group.items.iter().filter(|item| !matches!(item, Item::Group(cell) if cell.kind == "cell")).cloned().collect()
    };
    assert_eq!(others(&kept), others(&library));
    assert_eq!(kept.args, library.args);
    assert_eq!(kept.group("cell", "alpha"), library.group("cell", "alpha"));
}

#[test]
fn subset_refuses_missing_repeated_and_empty_lists() {
    let library = library();
    for (cells, needle) in [
        (names(&["alpha", "delta"]), "delta is not in library"),
        (names(&["beta", "beta"]), "named twice"),
        (Vec::new(), "no cells"),
    ] {
        let error = format!("{:#}", subset(&library, &cells).unwrap_err());
        assert!(error.contains(needle), "{error}");
    }

    let mut doubled = library.clone();
    doubled.push_group(library.group("cell", "gamma").unwrap().clone());
    let error = format!("{:#}", subset(&doubled, &names(&["gamma"])).unwrap_err());
    assert!(error.contains("2 times"), "{error}");

    let cell = library.group("cell", "alpha").unwrap().clone();
    assert!(subset(&cell, &names(&["alpha"])).is_err());
}

#[test]
fn identical_trees_have_no_difference() {
    let library = library();
    assert_eq!(first_difference(&library, &library.clone()), None);
    let written = parse_file(Path::new("tests/cases/subset/three_cells.lib")).unwrap();
    assert_eq!(first_difference(&library, &written), None);
}

#[test]
fn a_changed_value_is_named_by_its_path() {
    let library = library();
    let mut changed = library.clone();
    let table = find_mut(&mut changed, "cell_rise");
    let Item::Complex { values, .. } = table.items.iter_mut().find(|item| matches!(item, Item::Complex { name, .. } if name == "values")).unwrap() else {
        unreachable!()
    };
    values[1] = Value::quoted("0.031, 0.063");
    let difference = first_difference(&library, &changed).unwrap();
    assert!(
        difference.starts_with("library(\"three_cells\")/cell(\"beta\")/pin(\"Y\")/timing()/cell_rise(\"del_2_2\") item 3: values("),
        "{difference}"
    );
    assert!(difference.contains("0.062") && difference.contains("0.063"), "{difference}");

    // the other order names the same place
    let reverse = first_difference(&changed, &library).unwrap();
    assert!(reverse.contains("cell_rise(\"del_2_2\") item 3"), "{reverse}");
}

#[test]
fn quoting_arguments_kinds_and_counts_differ() {
    let library = library();

    let mut bare = library.clone();
    find_mut(&mut bare, "pin").set_attr("direction", Value::bare("input"));
    let difference = first_difference(&library, &bare).unwrap();
    assert!(difference.contains("direction : \"input\" against direction : input"), "{difference}");

    let mut renamed = library.clone();
    find_mut(&mut renamed, "pin").args = vec![Value::quoted("B")];
    let difference = first_difference(&library, &renamed).unwrap();
    assert!(difference.contains("pin(\"A\") against pin(\"B\")"), "{difference}");

    let mut longer = library.clone();
    longer.set_attr("nom_voltage", Value::bare("1.8"));
    let difference = first_difference(&library, &longer).unwrap();
    assert!(difference.ends_with("8 items against 9"), "{difference}");
    let difference = first_difference(&longer, &library).unwrap();
    assert!(difference.ends_with("9 items against 8"), "{difference}");

    let mut kinds = library.clone();
    kinds.items[1] = Item::Complex { name: "time_unit".into(), values: vec![Value::quoted("1ns")] };
    let difference = first_difference(&library, &kinds).unwrap();
    assert!(difference.contains("item 2: attribute time_unit against complex attribute time_unit"), "{difference}");

    let mut define = library.clone();
    define.items[0] = Item::Define(vec![Value::bare("drive_class"), Value::bare("pin"), Value::bare("string")]);
    let difference = first_difference(&library, &define).unwrap();
    assert!(difference.contains("item 1: define(drive_class, cell, string) against define(drive_class, pin, string)"), "{difference}");
}

#[test]
fn round_trip_of_the_case_is_identical() {
    let text = std::fs::read_to_string("tests/cases/subset/three_cells.lib").unwrap();
    let trip = round_trip(&text, "three_cells.lib", &names(&["beta"])).unwrap();
    assert_eq!(trip.difference, None);
    assert_eq!(cell_names(&trip.subset), ["beta"]);
    assert_eq!(trip.written, write_library(&trip.subset));
    assert!(trip.written.contains("values(\"0.021, 0.043\", \\\n"), "{}", trip.written);
}

fn binary() -> Command {
    Command::new(env!("CARGO_BIN_EXE_scaledlib"))
}

fn scratch(name: &str) -> std::path::PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("subset").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

#[test]
fn subset_command_writes_only_the_named_cells() {
    let dir = scratch("command");
    let output = dir.join("two.lib");
    let status = binary()
        .args(["subset", "tests/cases/subset/three_cells.lib", "--cells", "gamma,beta", "-o"])
        .arg(&output)
        .status()
        .unwrap();
    assert!(status.success());
    let written = parse_file(&output).unwrap();
    assert_eq!(cell_names(&written), ["beta", "gamma"]);
    assert_eq!(first_difference(&written, &subset(&library(), &names(&["beta", "gamma"])).unwrap()), None);
}

#[test]
fn subset_command_with_a_missing_cell_writes_nothing() {
    let dir = scratch("missing");
    let output = dir.join("none.lib");
    let result = binary()
        .args(["subset", "tests/cases/subset/three_cells.lib", "--cells", "alpha,nokit_cell", "-o"])
        .arg(&output)
        .output()
        .unwrap();
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("nokit_cell is not in library"));
    assert!(!output.exists());
}

#[test]
fn roundtrip_command_passes_the_case_and_keeps_the_written_file() {
    let dir = scratch("roundtrip");
    let result = binary()
        .args(["roundtrip", "tests/cases/subset/three_cells.lib", "--cells", "alpha,gamma", "--keep"])
        .arg(&dir)
        .output()
        .unwrap();
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    assert!(String::from_utf8_lossy(&result.stdout).contains("| identical |"));
    let kept = parse_file(&dir.join("three_cells.lib")).unwrap();
    assert_eq!(cell_names(&kept), ["alpha", "gamma"]);
}

#[test]
fn roundtrip_command_fails_on_a_missing_file() {
    let result = binary().args(["roundtrip", "tests/cases/subset/nokit.lib"]).output().unwrap();
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("nokit.lib"));
}
