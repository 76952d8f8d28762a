use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use super::model::{Group, Value};

/// values[i1][i2]; an axis without an index holds a single point
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

pub fn parse_float_list(v: &Value) -> Result<Vec<f64>> {
    // a continuation inside the string is kept in the text, so it is read as a space here
    let joined;
    let text = if v.text.contains('\\') {
        joined = v.text.replace("\\\r\n", " ").replace("\\\n", " ");
        &joined
    } else {
        &v.text
    };
    text.split(',')
        .map(|item| {
            let item = item.trim();
            item.parse::<f64>()
                .ok()
                .filter(|x| x.is_finite())
                .with_context(|| format!("{item:?} in {:?} is not a number", v.text))
        })
        .collect()
}

fn single_list(group: &Group, name: &str) -> Result<Option<Vec<f64>>> {
    let Some(values) = group.complex(name) else {
        return Ok(None);
    };
    let [value] = values else {
        bail!(
            "{name} of {} has {} values, not one quoted list",
            group.label(),
            values.len()
        );
    };
    let list = parse_float_list(value).with_context(|| format!("{name} of {}", group.label()))?;
    if list.windows(2).any(|pair| pair[0] >= pair[1]) {
        bail!(
            "{name} of {} is not strictly increasing: {:?}",
            group.label(),
            value.text
        );
    }
    Ok(Some(list))
}

impl Table {
    /// indices are taken from the group itself, never from its template
    pub fn from_group(group: &Group) -> Result<Table> {
        let index_1 = single_list(group, "index_1")?.unwrap_or_default();
        let index_2 = single_list(group, "index_2")?.unwrap_or_default();
        if index_1.is_empty() && !index_2.is_empty() {
            bail!("{} has index_2 but no index_1", group.label());
        }
        let rows = group
            .complex("values")
            .with_context(|| format!("{} has no values", group.label()))?
            .iter()
            .map(|row| {
                parse_float_list(row).with_context(|| format!("values of {}", group.label()))
            })
            .collect::<Result<Vec<_>>>()?;

        let values: Vec<Vec<f64>> = if index_2.is_empty() {
            match rows.as_slice() {
                [row] if row.len() == index_1.len().max(1) => {
                    row.iter().map(|&x| vec![x]).collect()
                }
                _ => bail!(
                    "{} must hold one row of {} values",
                    group.label(),
                    index_1.len().max(1)
                ),
            }
        } else {
            if rows.len() != index_1.len() || rows.iter().any(|row| row.len() != index_2.len()) {
                bail!(
                    "{} must hold {} rows of {} values",
                    group.label(),
                    index_1.len(),
                    index_2.len()
                );
            }
            rows
        };
        Ok(Table {
            index_1,
            index_2,
            values,
        })
    }

    /// bilinear in index space, extending the edge interval outside the grid as OpenSTA does
    pub fn interpolate(&self, x1: f64, x2: f64) -> f64 {
        let (i, t1) = bracket(&self.index_1, x1);
        let (j, t2) = bracket(&self.index_2, x2);
        let i_next = (i + 1).min(self.values.len() - 1);
        let j_next = (j + 1).min(self.values[0].len() - 1);
        let v = &self.values;
        (1.0 - t1) * (1.0 - t2) * v[i][j]
            + t1 * (1.0 - t2) * v[i_next][j]
            + (1.0 - t1) * t2 * v[i][j_next]
            + t1 * t2 * v[i_next][j_next]
    }
}

// interval start and fraction
fn bracket(axis: &[f64], x: f64) -> (usize, f64) {
    if axis.len() < 2 {
        return (0, 0.0);
    }
    let last = axis.len() - 2;
    let i = axis[1..=last]
        .iter()
        .take_while(|&&point| point <= x)
        .count();
    (i, (x - axis[i]) / (axis[i + 1] - axis[i]))
}

fn related_pins(timing: &Group) -> impl Iterator<Item = &str> {
    timing
        .attr("related_pin")
        .into_iter()
        .flat_map(|v| v.text.split_whitespace())
}

/// index grid of a cell's table; the values are never read
pub fn table_grid(
    lib: &Group,
    cell: &str,
    pin: &str,
    related_pin: &str,
    timing_type: &str,
    table: &str,
) -> Result<(Vec<f64>, Vec<f64>)> {
    let cell_group = lib
        .group("cell", cell)
        .with_context(|| format!("{} has no cell {cell}", lib.label()))?;
    let pin_group = cell_group
        .group("pin", pin)
        .with_context(|| format!("cell {cell} has no pin {pin}"))?;
    let arc = format!("{cell} {pin} related to {related_pin} ({timing_type})");

    let mut grid: Option<(Vec<f64>, Vec<f64>)> = None;
    for timing in pin_group.groups("timing") {
        // an absent timing_type means combinational in Liberty
        let kind = timing
            .attr("timing_type")
            .map_or("combinational", |v| v.text.as_str());
        if kind != timing_type || !related_pins(timing).any(|p| p == related_pin) {
            continue;
        }
        let mut tables = timing.groups(table);
        let found = tables
            .next()
            .with_context(|| format!("timing of {arc} has no {table} table"))?;
        if tables.next().is_some() {
            bail!("timing of {arc} has more than one {table} table");
        }
        let index_1 = single_list(found, "index_1")?
            .with_context(|| format!("{table} of {arc} has no index_1"))?;
        let index_2 = single_list(found, "index_2")?
            .with_context(|| format!("{table} of {arc} has no index_2"))?;
        match &grid {
            None => grid = Some((index_1, index_2)),
            Some(first) if *first == (index_1.clone(), index_2.clone()) => {}
            Some(first) => bail!(
                "the timing groups of {arc} have different {table} grids: {:?} x {:?} and {:?} x {:?}",
                first.0,
                first.1,
                index_1,
                index_2
            ),
        }
    }
    grid.with_context(|| format!("cell {cell} has no timing group for {arc}"))
}

pub fn cell_area(lib: &Group, cell: &str) -> Result<f64> {
    lib.group("cell", cell)
        .with_context(|| format!("{} has no cell {cell}", lib.label()))?
        .number("area")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn float_lists() {
        assert_eq!(
            parse_float_list(&Value::quoted("0.01, 0.023")).unwrap(),
            vec![0.01, 0.023]
        );
        assert_eq!(
            parse_float_list(&Value::quoted(" 9.44, -1e-3")).unwrap(),
            vec![9.44, -1e-3]
        );
        assert_eq!(parse_float_list(&Value::bare("1.5")).unwrap(), vec![1.5]);
        assert_eq!(
            parse_float_list(&Value::quoted("1, \\\n2, \\\r\n3")).unwrap(),
            vec![1.0, 2.0, 3.0]
        );
        for garbled in [
            "0.01, 0.0.2",
            "0.01,, 0.02",
            "",
            "0.01 0.02",
            "0.01, nan",
            "1ns",
            "1, \\ 2",
        ] {
            let e = parse_float_list(&Value::quoted(garbled))
                .unwrap_err()
                .to_string();
            assert!(e.contains(&format!("{garbled:?}")), "{garbled}: {e}");
        }
    }

    #[test]
    fn bracket_picks_the_edge_interval_outside() {
        let axis = [1.0, 2.0, 4.0];
        assert_eq!(bracket(&axis, 0.0), (0, -1.0));
        assert_eq!(bracket(&axis, 1.5), (0, 0.5));
        assert_eq!(bracket(&axis, 2.0), (1, 0.0));
        assert_eq!(bracket(&axis, 3.0), (1, 0.5));
        assert_eq!(bracket(&axis, 4.0), (1, 1.0));
        assert_eq!(bracket(&axis, 6.0), (1, 2.0));
        assert_eq!(bracket(&[3.0], 6.0), (0, 0.0));
    }

    fn table(text: &str) -> Result<Table> {
        let lib =
            crate::liberty::parse_str(&format!("library (x) {{ {text} }}"), "test.lib").unwrap();
        Table::from_group(lib.groups("cell_rise").next().unwrap())
    }

    #[test]
    fn table_shapes() {
        let two = table("cell_rise (t) { index_1(\"1, 2\"); index_2(\"1, 2, 3\"); values(\"1, 2, 3\", \"4, 5, 6\"); }").unwrap();
        assert_eq!(two.values, vec![vec![1.0, 2.0, 3.0], vec![4.0, 5.0, 6.0]]);
        let one = table("cell_rise (t) { index_1(\"1, 2\"); values(\"7, 8\"); }").unwrap();
        assert_eq!(one.values, vec![vec![7.0], vec![8.0]]);
        assert_eq!(one.interpolate(1.5, 99.0), 7.5);
        let scalar = table("cell_rise (scalar) { values(\"0.5\"); }").unwrap();
        assert_eq!(scalar.interpolate(3.0, 4.0), 0.5);
    }

    #[test]
    fn garbled_tables_fail() {
        for text in [
            "cell_rise (t) { index_1(\"1, 2\"); index_2(\"1, 2\"); values(\"1, 2\"); }",
            "cell_rise (t) { index_1(\"1, 2\"); index_2(\"1, 2\"); values(\"1, 2\", \"3\"); }",
            "cell_rise (t) { index_1(\"2, 1\"); values(\"1, 2\"); }",
            "cell_rise (t) { index_1(\"1, 1\"); values(\"1, 2\"); }",
            "cell_rise (t) { index_1(\"1, 2\"); }",
            "cell_rise (t) { index_2(\"1, 2\"); values(\"1, 2\"); }",
            "cell_rise (t) { index_1(\"1\", \"2\"); values(\"1, 2\"); }",
        ] {
            assert!(table(text).is_err(), "{text}");
        }

        // the parser refuses a garbled number, so the table reader meets one only in a built tree
        assert!(crate::liberty::parse_str("library (x) { cell_rise (t) { index_1(\"1, 2\"); values(\"1, x\"); } }", "test.lib").is_err());
        let mut group = crate::liberty::Group::new("cell_rise", vec![crate::liberty::Value::quoted("t")]);
        group.push_complex("index_1", vec![crate::liberty::Value::quoted("1, 2")]);
        group.push_complex("values", vec![crate::liberty::Value::quoted("1, x")]);
        assert!(Table::from_group(&group).is_err());
    }
}
