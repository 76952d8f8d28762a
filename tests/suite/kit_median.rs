use std::path::Path;

use scaledlib::liberty::{Group, Item, Value, parse_file, parse_str};
use scaledlib::report::{ClassErrors, DISABLE_FLOOR_NS, kit_class_errors};

fn kit() -> Group {
    parse_file(Path::new("tests/cases/subset/three_cells.lib")).unwrap()
}

fn values_mut(library: &mut Group) -> &mut Vec<Value> {
    let Some(Item::Group(cell)) = library.items.iter_mut().find(|item| matches!(item, Item::Group(g) if g.name() == Some("beta"))) else {
        panic!("no cell beta")
    };
    let Some(Item::Group(pin)) = cell.items.iter_mut().find(|item| matches!(item, Item::Group(g) if g.kind == "pin")) else { panic!() };
    let Some(Item::Group(timing)) = pin.items.iter_mut().find(|item| matches!(item, Item::Group(g) if g.kind == "timing")) else { panic!() };
    let Some(Item::Group(table)) = timing.items.iter_mut().find(|item| matches!(item, Item::Group(g) if g.kind == "cell_rise")) else { panic!() };
    let Some(Item::Complex { values, .. }) = table.items.iter_mut().find(|item| matches!(item, Item::Complex { name, .. } if name == "values")) else {
        panic!()
    };
    values
}

// the case's cell beta has a cell_rise only, so the comparison is limited to it
fn with_all_tables(mut library: Group) -> Group {
    let values = values_mut(&mut library).clone();
    let Some(Item::Group(cell)) = library.items.iter_mut().find(|item| matches!(item, Item::Group(g) if g.name() == Some("beta"))) else { panic!() };
    let Some(Item::Group(pin)) = cell.items.iter_mut().find(|item| matches!(item, Item::Group(g) if g.kind == "pin")) else { panic!() };
    let Some(Item::Group(timing)) = pin.items.iter_mut().find(|item| matches!(item, Item::Group(g) if g.kind == "timing")) else { panic!() };
    for name in ["cell_fall", "rise_transition", "fall_transition"] {
        let mut table = Group::new(name, vec![Value::quoted("del_2_2")]);
        table.push_complex("index_1", vec![Value::quoted("0.01, 0.1")]);
        table.push_complex("index_2", vec![Value::quoted("0.001, 0.01")]);
        table.push_complex("values", values.clone());
        timing.push_group(table);
    }
    library.items.retain(|item| !matches!(item, Item::Group(g) if g.kind == "cell" && g.name() != Some("beta")));
    library
}

#[test]
fn identical_tables_give_zero() {
    let kit = with_all_tables(kit());
    let classes = kit_class_errors(&kit, &kit).unwrap();
    assert_eq!(classes.len(), 2);
    assert_eq!(classes[0].class, "combinational delay");
    assert_eq!(classes[1].class, "combinational slew");
    for class in &classes {
        assert_eq!(class.errors_pct.len(), 8, "{}", class.class);
        assert_eq!(class.median_pct(), 0.0);
    }
}

#[test]
fn a_hand_calculated_median() {
    let kit = with_all_tables(kit());
    let mut ours = kit.clone();
    // cell_rise 0.021, 0.043 / 0.031, 0.062 against 0.0231, 0.043 / 0.031, 0.0744: errors 10, 0, 0, 20
    *values_mut(&mut ours) = vec![Value::quoted("0.0231, 0.043"), Value::quoted("0.031, 0.0744")];
    let classes = kit_class_errors(&ours, &kit).unwrap();
    let delay = &classes[0];
    let mut errors = delay.errors_pct.clone();
    errors.sort_by(f64::total_cmp);
    assert!((errors[7] - 20.0).abs() < 1e-9 && (errors[6] - 10.0).abs() < 1e-9, "{errors:?}");
    assert!(delay.median_pct().abs() < 1e-9, "{}", delay.median_pct());

    // the kit against ours divides by our values instead, so the order matters
    let reverse = kit_class_errors(&kit, &ours).unwrap();
    let mut errors = reverse[0].errors_pct.clone();
    errors.sort_by(f64::total_cmp);
    assert!((errors[7] - 100.0 * 0.0124 / 0.0744).abs() < 1e-9, "{errors:?}");
    assert_eq!(classes[1].median_pct(), 0.0);
}

#[test]
fn off_grid_kit_points_are_interpolated_in_ours() {
    let kit = with_all_tables(kit());
    let mut ours = kit.clone();

    // ours on a coarser grid whose corners all differ, read at the kit's points by interpolation
    let Some(Item::Group(cell)) = ours.items.iter_mut().find(|item| matches!(item, Item::Group(g) if g.name() == Some("beta"))) else { panic!() };
    let Some(Item::Group(pin)) = cell.items.iter_mut().find(|item| matches!(item, Item::Group(g) if g.kind == "pin")) else { panic!() };
    let Some(Item::Group(timing)) = pin.items.iter_mut().find(|item| matches!(item, Item::Group(g) if g.kind == "timing")) else { panic!() };
    let Some(Item::Group(table)) = timing.items.iter_mut().find(|item| matches!(item, Item::Group(g) if g.kind == "cell_rise")) else { panic!() };
    table.items.retain(|item| !matches!(item, Item::Complex { .. }));
    table.push_complex("index_1", vec![Value::quoted("0.0, 0.2")]);
    table.push_complex("index_2", vec![Value::quoted("0.0, 0.02")]);
    table.push_complex("values", vec![Value::quoted("0.01, 0.05"), Value::quoted("0.03, 0.09")]);
    let classes = kit_class_errors(&ours, &kit).unwrap();

    // at (0.1, 0.01), the middle of both axes: (0.01 + 0.05 + 0.03 + 0.09) / 4 = 0.045 against 0.062
    let expected = 100.0 * (0.045_f64 - 0.062).abs() / 0.062;
    assert!(classes[0].errors_pct.iter().any(|e| (e - expected).abs() < 1e-9), "{:?}", classes[0].errors_pct);
}

#[test]
fn missing_arcs_and_zero_kit_values_fail() {
    let kit = with_all_tables(kit());
    let mut bare = kit.clone();
    bare.items.retain(|item| !matches!(item, Item::Group(g) if g.kind == "cell"));
    assert!(kit_class_errors(&kit, &bare).is_err());
    assert!(kit_class_errors(&bare, &kit).is_err());

    let mut zero = kit.clone();
    *values_mut(&mut zero) = vec![Value::quoted("0, 0.043"), Value::quoted("0.031, 0.062")];
    assert!(kit_class_errors(&kit, &zero).is_err());
}

// three_state_disable

fn three_state(name: &str) -> String {
    std::fs::read_to_string(Path::new("tests/cases/kit_median").join(name)).unwrap()
}

fn parsed(text: &str) -> Group {
    parse_str(text, "hand").unwrap()
}

fn class<'a>(classes: &'a [ClassErrors], name: &str) -> &'a ClassErrors {
    classes.iter().find(|entry| entry.class == name).unwrap_or_else(|| panic!("no class {name}"))
}

/// The disable group of a hand library's text, closing line included.
fn disable_group_text(text: &str) -> String {
    let start = text.rfind("            timing () {\n").unwrap();
    let end = start + text[start..].find("\n            }\n").unwrap() + "\n            }\n".len();
    assert!(text[start..end].contains("three_state_disable"));
    text[start..end].to_string()
}

#[test]
fn disable_delay_divides_by_the_kit_value_or_40_ps() {
    assert_eq!(DISABLE_FLOOR_NS, 0.04);
    let classes = kit_class_errors(&parsed(&three_state("ours.lib")), &parsed(&three_state("kit.lib"))).unwrap();
    let errors = &class(&classes, "three_state_disable delay").errors_pct;
    assert_eq!(errors.len(), 8);

    // cell_rise first, then cell_fall, each row by row of the kit's table
    // 0 to Z at 0.5 ns, 0.0025 pF: 100 ps against the kit's 110, above the floor, so 10 / 110
    assert!((errors[2] - 100.0 * 0.010 / 0.110).abs() < 1e-9, "{errors:?}");
    // 1 to Z at 0.01 ns, 0.0025 pF: 30 ps against 24, below the floor, so 6 / 40 and not 6 / 24
    assert!((errors[4] - 15.0).abs() < 1e-9, "{errors:?}");
    // 1 to Z at 0.5 ns, 0.0025 pF: -10 ps against -20, by the size of each
    assert!((errors[6] - 25.0).abs() < 1e-9, "{errors:?}");

    let want = [10.0, 9.75, 100.0 / 11.0, 100.0 * 0.012 / 0.112, 15.0, 13.75, 25.0, 23.75];
    assert!(errors.iter().zip(want).all(|(got, want)| (got - want).abs() < 1e-9), "{errors:?}");
    let median = class(&classes, "three_state_disable delay").median_pct();
    assert!((median - (100.0 * 0.012 / 0.112 + 13.75) / 2.0).abs() < 1e-9, "{median}");
}

#[test]
fn disable_group_has_no_slew_class() {
    let classes = kit_class_errors(&parsed(&three_state("ours.lib")), &parsed(&three_state("kit.lib"))).unwrap();
    let names: Vec<&str> = classes.iter().map(|entry| entry.class.as_str()).collect();
    assert_eq!(names, ["three_state_enable delay", "three_state_enable slew", "three_state_disable delay"]);
    assert_eq!(class(&classes, "three_state_enable delay").median_pct(), 0.0);
    assert_eq!(class(&classes, "three_state_enable slew").errors_pct.len(), 8);
}

#[test]
fn missing_kit_disable_group_or_table_fails() {
    let ours = parsed(&three_state("ours.lib"));
    let kit_text = three_state("kit.lib");
    let group = disable_group_text(&kit_text);

    let error = kit_class_errors(&ours, &parsed(&kit_text.replace(&group, ""))).unwrap_err();
    assert!(format!("{error:#}").contains("no three_state_disable arc from TE_B"), "{error:#}");

    let fall = group.find("                cell_fall (").unwrap();
    let fall_end = fall + group[fall..].find("                }\n").unwrap() + "                }\n".len();
    let without_fall = group.replace(&group[fall..fall_end], "");
    let error = kit_class_errors(&ours, &parsed(&kit_text.replace(&group, &without_fall))).unwrap_err();
    assert!(format!("{error:#}").contains("cell_fall is missing"), "{error:#}");

    // and our own group without its 0 to Z table
    let ours_text = three_state("ours.lib");
    let ours_group = disable_group_text(&ours_text);
    let rise = ours_group.find("                cell_rise (").unwrap();
    let rise_end = rise + ours_group[rise..].find("                }\n").unwrap() + "                }\n".len();
    let without_rise = ours_group.replace(&ours_group[rise..rise_end], "");
    assert!(kit_class_errors(&parsed(&ours_text.replace(&ours_group, &without_rise)), &parsed(&kit_text)).is_err());
}

// groups of both senses from one pin, and groups with when

/// A timing group from S with every table at `scale` times the same values, and an optional when.
fn sense_group(sense: &str, scale: f64, when: Option<&str>) -> String {
    let mut text = String::from("            timing () {\n");
    for name in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
        text.push_str(&format!(
            "                {name} (\"del_2_2\") {{\n                    index_1 (\"0.01, 0.1\");\n                    index_2 (\"0.001, 0.01\");\n                    values (\"{}, {}\", \"{}, {}\");\n                }}\n",
            0.02 * scale,
            0.04 * scale,
            0.03 * scale,
            0.06 * scale
        ));
    }
    text.push_str(&format!("                related_pin : \"S\";\n                timing_sense : \"{sense}\";\n"));
    if let Some(when) = when {
        text.push_str(&format!("                when : \"{when}\";\n"));
    }
    text.push_str("            }\n");
    text
}

fn mux_library(groups: &[String]) -> Group {
    parsed(&format!(
        "library (\"hand\") {{\n    time_unit : \"1ns\";\n    cell (\"mux\") {{\n        pin (\"Y\") {{\n            direction : output;\n{}        }}\n    }}\n}}\n",
        groups.concat()
    ))
}

#[test]
fn each_sense_is_compared_with_the_kit_group_of_that_sense() {
    let ours = mux_library(&[sense_group("negative_unate", 1.0, None), sense_group("positive_unate", 2.0, None)]);
    for kit in [
        mux_library(&[sense_group("negative_unate", 1.0, None), sense_group("positive_unate", 2.0, None)]),
        mux_library(&[sense_group("positive_unate", 2.0, None), sense_group("negative_unate", 1.0, None)]),
    ] {
        let classes = kit_class_errors(&ours, &kit).unwrap();
        for class in &classes {
            assert_eq!(class.errors_pct.len(), 16, "{}", class.class);
            assert!(class.errors_pct.iter().all(|error| *error == 0.0), "{}: {:?}", class.class, class.errors_pct);
        }
    }

    // the positive group against a kit whose positive group is half as slow: 100% at every point
    let kit = mux_library(&[sense_group("positive_unate", 1.0, None), sense_group("negative_unate", 1.0, None)]);
    let classes = kit_class_errors(&ours, &kit).unwrap();
    let errors = &class(&classes, "combinational delay").errors_pct;
    assert_eq!(errors.iter().filter(|error| (**error - 100.0).abs() < 1e-9).count(), 8, "{errors:?}");
    assert_eq!(errors.iter().filter(|error| **error == 0.0).count(), 8, "{errors:?}");
}

#[test]
fn groups_with_when_are_left_out() {
    let kit = mux_library(&[sense_group("negative_unate", 1.0, None), sense_group("positive_unate", 2.0, None)]);
    let ours = mux_library(&[
        sense_group("negative_unate", 1.0, None),
        sense_group("negative_unate", 5.0, Some("A0&!A1")),
        sense_group("positive_unate", 2.0, None),
        sense_group("positive_unate", 7.0, Some("!A0&A1")),
    ]);
    let classes = kit_class_errors(&ours, &kit).unwrap();
    for class in &classes {
        assert_eq!(class.errors_pct.len(), 16, "{}", class.class);
        assert_eq!(class.median_pct(), 0.0, "{}", class.class);
    }

    // a kit group with when is no counterpart either
    let conditional_kit = mux_library(&[sense_group("negative_unate", 1.0, Some("A0")), sense_group("positive_unate", 2.0, None)]);
    let error = kit_class_errors(&ours, &conditional_kit).unwrap_err();
    assert!(format!("{error:#}").contains("no combinational arc from S (negative_unate)"), "{error:#}");
}

#[test]
fn kit_group_of_one_sense_twice_fails() {
    let ours = mux_library(&[sense_group("negative_unate", 1.0, None)]);
    let kit = mux_library(&[sense_group("negative_unate", 1.0, None), sense_group("negative_unate", 1.0, None)]);
    let error = kit_class_errors(&ours, &kit).unwrap_err();
    assert!(format!("{error:#}").contains("has 2 combinational arcs from S"), "{error:#}");
}

#[test]
fn library_of_another_corner_is_refused() {
    let tt_lib = Path::new("lib/scaledlib_hd__tt_025C_1v80.lib");
    let error = format!("{:#}", scaledlib::report::kit_median(&crate::common::ss(), tt_lib).unwrap_err());
    assert!(error.contains("is for 1.8 V and 25 C, and corner ss_100C_1v60 is 1.6 V and 100 C"), "{error}");
    let table = scaledlib::report::kit_median(&crate::common::tt(), tt_lib).unwrap();
    assert!(table.contains("| combinational delay |"), "{table}");
}
