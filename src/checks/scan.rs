use anyhow::{Context, Result, bail};

use crate::config::Corner;
use crate::liberty::Table;

/// One group of Liberty text: `kind (args) { body }`, the body without its braces.
pub(crate) struct Group<'a> {
    pub kind: &'a str,
    pub args: Vec<String>,
    pub body: &'a str,
}

/// The statements of one group body at its own level: groups, and attributes with their raw value.
pub(crate) struct Level<'a> {
    pub groups: Vec<Group<'a>>,
    pub attributes: Vec<(&'a str, &'a str)>,
}

pub(crate) fn strip_comments(text: &str) -> Result<String> {
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(start) = rest.find("/*") {
        out.push_str(&rest[..start]);
        let end = rest[start + 2..].find("*/").context("a Liberty comment is never closed")?;
        rest = &rest[start + 2 + end + 2..];
    }
    out.push_str(rest);
    Ok(out)
}

pub(crate) fn level(body: &str) -> Result<Level<'_>> {
    let bytes = body.as_bytes();
    let mut groups = Vec::new();
    let mut attributes = Vec::new();
    let mut start = 0;
    let mut index = 0;
    while index < bytes.len() {
        match bytes[index] {
            b'"' => index = closing_quote(body, index)?,
            b';' => {
                let statement = body[start..index].trim();
                if !statement.is_empty() {
                    attributes.push(attribute(statement)?);
                }
                start = index + 1;
            }
            b'{' => {
                let header = body[start..index].trim();
                let end = closing_brace(body, index)?;
                groups.push(group(header, &body[index + 1..end])?);
                index = end;
                start = end + 1;
            }
            b'}' => bail!("a Liberty group closes with no group open near '{}'", excerpt(body, index)),
            _ => {}
        }
        index += 1;
    }

    // the last statement of a group may lack its semicolon
    let tail = body[start..].trim();
    if !tail.is_empty() {
        attributes.push(attribute(tail)?);
    }
    Ok(Level { groups, attributes })
}

fn closing_quote(text: &str, open: usize) -> Result<usize> {
    let bytes = text.as_bytes();
    let mut index = open + 1;
    while index < bytes.len() {
        match bytes[index] {
            b'\\' => index += 2,
            b'"' => return Ok(index),
            _ => index += 1,
        }
    }
    bail!("a Liberty string is never closed near '{}'", excerpt(text, open))
}

fn closing_brace(text: &str, open: usize) -> Result<usize> {
    let bytes = text.as_bytes();
    let mut depth = 0usize;
    let mut index = open;
    while index < bytes.len() {
        match bytes[index] {
            b'"' => index = closing_quote(text, index)?,
            b'{' => depth += 1,
            b'}' => {
                depth -= 1;
                if depth == 0 {
                    return Ok(index);
                }
            }
            _ => {}
        }
        index += 1;
    }
    bail!("a Liberty group is never closed near '{}'", excerpt(text, open))
}

fn group<'a>(header: &'a str, body: &'a str) -> Result<Group<'a>> {
    let (kind, args) = header
        .split_once('(')
        .with_context(|| format!("garbled Liberty group header '{header}'"))?;
    let args = args
        .trim_end()
        .strip_suffix(')')
        .with_context(|| format!("garbled Liberty group header '{header}'"))?;
    let kind = kind.trim();
    if kind.is_empty() || kind.contains(char::is_whitespace) {
        bail!("garbled Liberty group header '{header}'");
    }
    Ok(Group {
        kind,
        args: arguments(args),
        body,
    })
}

fn attribute(statement: &str) -> Result<(&str, &str)> {
    if let Some((name, value)) = statement.split_once(':') {
        let name = name.trim();
        if !name.is_empty() && !name.contains(char::is_whitespace) && !name.contains('(') {
            return Ok((name, value.trim()));
        }
    }
    if let Some((name, value)) = statement.split_once('(') {
        let name = name.trim();
        if !name.is_empty() && !name.contains(char::is_whitespace) && value.trim_end().ends_with(')') {
            return Ok((name, value.trim_end().strip_suffix(')').unwrap_or(value).trim()));
        }
    }
    bail!("garbled Liberty statement '{statement}'")
}

pub(crate) fn arguments(text: &str) -> Vec<String> {
    text.split(',')
        .map(|part| part.trim().trim_matches('"').trim().to_string())
        .filter(|part| !part.is_empty())
        .collect()
}

fn excerpt(text: &str, at: usize) -> String {
    let near: String = text
        .char_indices()
        .filter(|(index, _)| index + 30 >= at && *index <= at + 30)
        .map(|(_, character)| character)
        .collect();
    near.split_whitespace().collect::<Vec<_>>().join(" ")
}

pub(crate) fn number(value: &str, what: &str) -> Result<f64> {
    let value = value.trim().trim_matches('"');
    let parsed: f64 = value.parse().with_context(|| format!("{what} is '{value}', not a number"))?;
    if !parsed.is_finite() {
        bail!("{what} is '{value}', not a finite number");
    }
    Ok(parsed)
}

/// The library group of a Liberty text, which must be the only group at the top.
pub(crate) fn library(text: &str) -> Result<Group<'_>> {
    let top = level(text)?;
    if !top.attributes.is_empty() || top.groups.len() != 1 || top.groups[0].kind != "library" {
        bail!("the text is not one Liberty library group");
    }
    let Some(library) = top.groups.into_iter().next() else {
        bail!("the text holds no Liberty library group");
    };
    Ok(library)
}

pub(crate) fn single<'a>(attributes: &[(&'a str, &'a str)], name: &str, place: &str) -> Result<&'a str> {
    let found: Vec<&str> = attributes.iter().filter(|(key, _)| *key == name).map(|(_, value)| *value).collect();
    match found.as_slice() {
        [value] => Ok(value),
        [] => bail!("{place} has no {name}"),
        _ => bail!("{place} has {name} {} times", found.len()),
    }
}

/// Refuses a library whose nominal voltage or temperature is not the corner's.
pub(crate) fn check_corner(library: &Level, corner: &Corner) -> Result<()> {
    let voltage = number(single(&library.attributes, "nom_voltage", "the library")?, "nom_voltage")?;
    let temperature = number(single(&library.attributes, "nom_temperature", "the library")?, "nom_temperature")?;
    if (voltage - corner.vdd).abs() > 1e-6 || (temperature - corner.temp).abs() > 1e-6 {
        bail!(
            "the library is for {voltage} V and {temperature} C, and corner {} is {} V and {} C",
            corner.name,
            corner.vdd,
            corner.temp
        );
    }
    Ok(())
}

/// Refuses a capacitive load unit other than (1, pf), the only one the checks read.
pub(crate) fn check_load_unit(library: &Level) -> Result<()> {
    let unit = arguments(single(&library.attributes, "capacitive_load_unit", "the library")?);
    let [scale, name] = unit.as_slice() else {
        bail!("capacitive_load_unit has {} arguments, not two", unit.len());
    };
    if number(scale, "the capacitive load unit")? != 1.0 || !name.eq_ignore_ascii_case("pf") {
        bail!("the capacitive load unit is ({scale}, {name}), and only (1, pf) is read");
    }
    Ok(())
}

/// Refuses a time unit other than 1ns.
pub(crate) fn check_time_unit(library: &Level) -> Result<()> {
    let time = single(&library.attributes, "time_unit", "the library")?.trim_matches('"').trim();
    if time != "1ns" {
        bail!("the time unit is {time}, and only 1ns is read");
    }
    Ok(())
}

/// The body of the one cell group of that name.
pub(crate) fn one_cell<'a>(library: &Level<'a>, cell: &str) -> Result<Level<'a>> {
    let cells: Vec<_> = library.groups.iter().filter(|group| group.kind == "cell" && group.args == [cell]).collect();
    let [found] = cells.as_slice() else {
        bail!("the library holds cell {cell} {} times", cells.len());
    };
    level(found.body)
}

/// A cell of a library, and whether one of its pins is three-state.
#[derive(Debug, Clone, PartialEq)]
pub struct LibraryCell {
    pub name: String,
    pub three_state: bool,
}

/// Every cell group of a Liberty text, in file order.
pub(crate) fn library_cells(text: &str) -> Result<Vec<LibraryCell>> {
    let text = strip_comments(text)?;
    let library = library(&text)?;
    let top = level(library.body)?;
    let mut cells: Vec<LibraryCell> = Vec::new();
    for group in top.groups.iter().filter(|group| group.kind == "cell") {
        let [name] = group.args.as_slice() else {
            bail!("a cell group has {} names", group.args.len());
        };
        if cells.iter().any(|cell| cell.name == *name) {
            bail!("the library holds cell {name} twice");
        }
        let mut three_state = false;
        for pin in level(group.body)?.groups.iter().filter(|group| group.kind == "pin") {
            three_state |= level(pin.body)?.attributes.iter().any(|(name, _)| *name == "three_state");
        }
        cells.push(LibraryCell { name: name.clone(), three_state });
    }
    Ok(cells)
}

/// A subcircuit of the kit's cell netlist, with its port names.
pub(crate) struct Subcircuit {
    pub ports: Vec<String>,
    pub text: String,
}

pub(crate) fn subcircuit(spice: &str, name: &str) -> Result<Subcircuit> {
    let mut text = String::new();
    let mut ports = Vec::new();
    let mut open = false;
    let mut header = false;
    for line in spice.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !open {
            if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name {
                open = true;
                header = true;
                ports.extend(words[2..].iter().map(|word| word.to_string()));
                text.push_str(line);
                text.push('\n');
            }
            continue;
        }
        text.push_str(line);
        text.push('\n');
        match line.trim_start().strip_prefix('+') {
            Some(more) if header => ports.extend(more.split_whitespace().map(|word| word.to_string())),
            _ => header = false,
        }
        if words.first().is_some_and(|word| word.eq_ignore_ascii_case(".ends")) {
            if ports.is_empty() {
                bail!("subcircuit {name} has no ports");
            }
            return Ok(Subcircuit { ports, text });
        }
    }
    if open {
        bail!("subcircuit {name} has no .ends");
    }
    bail!("the cell netlist holds no subcircuit {name}")
}

pub(crate) fn is_supply(port: &str) -> Option<&'static str> {
    match port {
        "VPWR" | "VPB" => Some("vpwr"),
        "VGND" | "VNB" => Some("0"),
        _ => None,
    }
}

/// The greatest error, or NaN when any error is NaN or there is none.
pub(crate) fn worst(errors: impl Iterator<Item = f64>) -> f64 {
    let mut worst: Option<f64> = None;
    for error in errors {
        if error.is_nan() {
            return f64::NAN;
        }
        worst = Some(worst.map_or(error, |known| known.max(error)));
    }
    worst.unwrap_or(f64::NAN)
}

/// A lookup table group: index_1, index_2 and values, each from quoted lists of numbers.
pub(crate) fn table(body: &str) -> Result<Table> {
    let level = level(body)?;
    if let Some(group) = level.groups.first() {
        bail!("the table holds a {} group", group.kind);
    }
    let index = |name: &str| -> Result<Vec<f64>> {
        let lists = number_lists(single(&level.attributes, name, "the table")?, name)?;
        let [list] = lists.as_slice() else {
            bail!("{name} holds {} lists, not one", lists.len());
        };
        if list.len() < 2 || list.windows(2).any(|pair| pair[0] >= pair[1]) {
            bail!("{name} is not two or more increasing numbers: {list:?}");
        }
        Ok(list.clone())
    };
    let index_1 = index("index_1")?;
    let index_2 = index("index_2")?;
    let values = number_lists(single(&level.attributes, "values", "the table")?, "values")?;
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        bail!("values is not {} rows of {} numbers", index_1.len(), index_2.len());
    }
    Ok(Table { index_1, index_2, values })
}

/// Quoted lists of numbers separated by commas, with line continuations.
pub(crate) fn number_lists(raw: &str, what: &str) -> Result<Vec<Vec<f64>>> {
    fn skip(text: &str) -> &str {
        text.trim_start_matches(|c: char| c.is_whitespace() || c == '\\')
    }
    let mut lists = Vec::new();
    let mut rest = skip(raw);
    while !rest.is_empty() {
        if !lists.is_empty() {
            rest = skip(rest.strip_prefix(',').with_context(|| format!("{what} has '{rest}' between its lists"))?);
        }
        let inner = rest.strip_prefix('"').with_context(|| format!("{what} has '{rest}' where a quoted list must start"))?;
        let end = inner.find('"').with_context(|| format!("{what} has an unclosed list"))?;
        let text = inner[..end].replace("\\\r\n", " ").replace("\\\n", " ");
        let list = text.split(',').map(|item| number(item, what)).collect::<Result<Vec<f64>>>()?;
        lists.push(list);
        rest = skip(&inner[end + 1..]);
    }
    if lists.is_empty() {
        bail!("{what} holds no list");
    }
    Ok(lists)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = r#"library (demo) {
  capacitive_load_unit(1.0, "pf");
  /* a { brace in a comment } */
  nom_voltage : 1.8;
  cell ("inv") {
    pin ("A") { direction : "input"; rise_capacitance : 0.002; note : "odd } text"; }
    pin ("Y") { direction : output; timing () { related_pin : "A"; } }
  }
}
"#;

    #[test]
    fn groups_and_attributes() {
        let text = strip_comments(TEXT).unwrap();
        let library = library(&text).unwrap();
        let top = level(library.body).unwrap();
        assert_eq!(top.groups.len(), 1);
        assert_eq!(single(&top.attributes, "capacitive_load_unit", "library").unwrap(), "1.0, \"pf\"");
        let cell = level(top.groups[0].body).unwrap();
        assert_eq!(
            cell.groups.iter().map(|group| group.args[0].as_str()).collect::<Vec<_>>(),
            ["A", "Y"]
        );
        let pin = level(cell.groups[0].body).unwrap();
        assert_eq!(single(&pin.attributes, "rise_capacitance", "pin").unwrap(), "0.002");
    }

    #[test]
    fn unbalanced_text_fails() {
        assert!(level("cell (a) { pin (b) { x : 1; }").is_err());
        assert!(level("x : 1; }").is_err());
        assert!(level("note : \"open").is_err());
        assert!(strip_comments("a /* b").is_err());
    }

    #[test]
    fn subcircuit_with_continued_ports() {
        let spice = ".subckt other A Y\n.ends\n.subckt inv A VGND\n+ VPWR Y\nX0 Y A VGND VGND nfet w=1 l=1\n.ends\n";
        let found = subcircuit(spice, "inv").unwrap();
        assert_eq!(found.ports, ["A", "VGND", "VPWR", "Y"]);
        assert_eq!(found.text.lines().count(), 4);
        assert!(subcircuit(spice, "nand").is_err());
        assert!(subcircuit(".subckt inv A Y\nX0 Y A 0 0 n\n", "inv").is_err());
    }

    #[test]
    fn lists_with_continuations() {
        let lists = number_lists("\"1, 2\", \\\n    \"3, 4.5\"", "values").unwrap();
        assert_eq!(lists, vec![vec![1.0, 2.0], vec![3.0, 4.5]]);
        assert_eq!(number_lists("\"1, \\\n2\"", "values").unwrap(), vec![vec![1.0, 2.0]]);
    }

    #[test]
    fn garbled_lists_fail() {
        let garbled = [
            "", "1, 2", "\"1, 2\" \"3, 4\"", "\"1, 2\",", "\"1, 2", "\"1,, 2\"", "\"1, 2x\"", "\"1, x\"", "\"1, inf\"",
            "\"1, 2\"; x", "\"1, 2\", 3",
        ];
        for raw in garbled {
            assert!(number_lists(raw, "values").is_err(), "{raw}");
        }
    }

    #[test]
    fn table_rows_must_match_the_indices() {
        let good = "index_1(\"0.1, 0.2\"); index_2(\"1, 2, 3\"); values(\"1, 2, 3\", \\\n \"4, 5, 6\");";
        let table = table(good).unwrap();
        assert_eq!(table.values[1], vec![4.0, 5.0, 6.0]);
        assert!(super::table(&good.replace("\"4, 5, 6\"", "\"4, 5\"")).is_err());
        assert!(super::table(&good.replace("0.1, 0.2", "0.2, 0.1")).is_err());
        assert!(super::table(&good.replace("index_2(\"1, 2, 3\"); ", "")).is_err());
    }
}
