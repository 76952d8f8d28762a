use std::fmt::Write;

use super::model::{Group, Item, Value};

const INDENT: &str = "    ";

pub fn write_library(lib: &Group) -> String {
    let mut out = String::with_capacity(1 << 16);
    write_group(&mut out, lib, 0);
    out
}

fn indent(out: &mut String, level: usize) {
    for _ in 0..level {
        out.push_str(INDENT);
    }
}

fn push_value(out: &mut String, value: &Value) {
    if value.quoted {
        out.push('"');
        out.push_str(&value.text);
        out.push('"');
    } else {
        out.push_str(&value.text);
    }
}

fn push_list(out: &mut String, values: &[Value], separator: &str) {
    for (k, value) in values.iter().enumerate() {
        if k > 0 {
            out.push_str(separator);
        }
        push_value(out, value);
    }
}

fn write_group(out: &mut String, group: &Group, level: usize) {
    indent(out, level);
    out.push_str(&group.kind);
    out.push_str(" (");
    push_list(out, &group.args, ", ");
    out.push_str(") {\n");
    for item in &group.items {
        write_item(out, item, level + 1);
    }
    indent(out, level);
    out.push_str("}\n");
}

fn write_item(out: &mut String, item: &Item, level: usize) {
    match item {
        Item::Simple { name, value } => {
            indent(out, level);
            out.push_str(name);
            out.push_str(" : ");
            push_value(out, value);
            out.push_str(";\n");
        }
        Item::Complex { name, values } if name == "values" && values.len() > 1 => {
            indent(out, level);
            out.push_str("values(");
            for (k, row) in values.iter().enumerate() {
                if k > 0 {
                    out.push_str(", \\\n");
                    indent(out, level + 1);
                }
                push_value(out, row);
            }
            out.push_str(");\n");
        }
        Item::Complex { name, values } => {
            indent(out, level);
            out.push_str(name);
            out.push('(');
            push_list(out, values, ", ");
            out.push_str(");\n");
        }
        Item::Define(values) => {
            indent(out, level);
            out.push_str("define(");
            push_list(out, values, ",");
            out.push_str(");\n");
        }
        Item::Group(group) => write_group(out, group, level),
    }
}

/// ten significant digits, fixed from 1e-5 to 1e10; panics on NaN or infinity, which must never reach a library
pub fn format_number(x: f64) -> String {
    assert!(x.is_finite(), "format_number: {x} is not a finite number");
    if x == 0.0 {
        return "0.000000000".to_string();
    }
    let scientific = format!("{x:.9e}");
    let exponent: i32 = scientific[scientific.find('e').unwrap() + 1..]
        .parse()
        .unwrap();
    if (-5..10).contains(&exponent) {
        let mut out = String::new();
        write!(out, "{x:.*}", (9 - exponent) as usize).unwrap();
        out
    } else {
        scientific
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ten_significant_digits() {
        assert_eq!(format_number(0.0123456789), "0.01234567890");
        assert_eq!(format_number(1.0), "1.000000000");
        assert_eq!(format_number(-0.5), "-0.5000000000");
        assert_eq!(format_number(123.456), "123.4560000");
        assert_eq!(format_number(1.23456789012), "1.234567890");
        assert_eq!(format_number(0.000123456789012), "0.0001234567890");
        assert_eq!(format_number(1234567890.4), "1234567890");
        assert_eq!(format_number(0.0), "0.000000000");
        assert_eq!(format_number(-0.0), "0.000000000");
    }

    #[test]
    fn rounding_into_the_next_decade() {
        assert_eq!(format_number(9.99999999996), "10.00000000");
        assert_eq!(format_number(0.0999999999996), "0.1000000000");
    }

    #[test]
    fn exponent_outside_the_fixed_range() {
        assert_eq!(format_number(1.5e-6), "1.500000000e-6");
        assert_eq!(format_number(0.00001), "0.00001000000000");
        assert_eq!(format_number(1.0e10), "1.000000000e10");
        assert_eq!(format_number(9999999999.7), "1.000000000e10");
    }

    #[test]
    #[should_panic(expected = "not a finite number")]
    fn nan_is_refused() {
        format_number(f64::NAN);
    }

    #[test]
    fn values_rows_are_continued() {
        let mut table = Group::new("cell_rise", vec![Value::quoted("del_1_7_7")]);
        table.push_complex("index_1", vec![Value::quoted("0.01, 0.02")]);
        table.push_complex("values", vec![Value::quoted("1, 2"), Value::quoted("3, 4")]);
        let mut lib = Group::new("library", vec![Value::quoted("x")]);
        lib.items.push(Item::Define(vec![
            Value::bare("a"),
            Value::bare("b"),
            Value::bare("string"),
        ]));
        lib.set_attr("delay_model", Value::quoted("table_lookup"));
        lib.set_attr("default_wire_load_mode", Value::bare("top"));
        lib.push_group(table);
        let expected = "library (\"x\") {
    define(a,b,string);
    delay_model : \"table_lookup\";
    default_wire_load_mode : top;
    cell_rise (\"del_1_7_7\") {
        index_1(\"0.01, 0.02\");
        values(\"1, 2\", \\
            \"3, 4\");
    }
}
";
        assert_eq!(write_library(&lib), expected);
    }
}
