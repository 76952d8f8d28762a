use std::borrow::Cow;
use std::fmt;
use std::path::Path;

use anyhow::Context;
use nom::bytes::complete::{tag, take_until, take_while, take_while1};
use nom::character::complete::char;
use nom::error::ErrorKind;
use nom::{Err, IResult};

use super::model::{Group, Item, Value};

const MAX_DEPTH: usize = 64;

#[derive(Debug, Clone, PartialEq)]
pub struct ParseError {
    pub file: String,
    pub line: usize,
    pub column: usize,
    pub expected: String,
    pub line_text: String,
}

impl fmt::Display for ParseError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "{}:{}:{}: expected {}\n    {}",
            self.file, self.line, self.column, self.expected, self.line_text
        )
    }
}

impl std::error::Error for ParseError {}

#[derive(Debug)]
struct Fail<'a> {
    at: &'a str,
    expected: Cow<'static, str>,
}

impl<'a> nom::error::ParseError<&'a str> for Fail<'a> {
    fn from_error_kind(at: &'a str, _kind: ErrorKind) -> Self {
        Fail {
            at,
            expected: Cow::Borrowed(""),
        }
    }

    fn append(_at: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

type Res<'a, T> = IResult<&'a str, T, Fail<'a>>;

fn fail<'a, T>(at: &'a str, expected: impl Into<Cow<'static, str>>) -> Res<'a, T> {
    Err(Err::Failure(Fail {
        at,
        expected: expected.into(),
    }))
}

pub fn parse_str(text: &str, file: &str) -> Result<Group, ParseError> {
    match library(text) {
        Ok((_, group)) => Ok(group),
        Err(Err::Error(f) | Err::Failure(f)) => Err(locate(text, file, f)),
        Err(Err::Incomplete(_)) => Err(ParseError {
            file: file.to_string(),
            line: 1,
            column: 1,
            expected: "complete input".to_string(),
            line_text: String::new(),
        }),
    }
}

pub fn parse_file(path: &Path) -> anyhow::Result<Group> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read Liberty file {}", path.display()))?;
    Ok(parse_str(&text, &path.display().to_string())?)
}

fn locate(text: &str, file: &str, fail: Fail) -> ParseError {
    let offset = text.len() - fail.at.len();
    let before = &text[..offset];
    let line_start = before.rfind('\n').map_or(0, |k| k + 1);
    let line_end = text[offset..].find('\n').map_or(text.len(), |k| offset + k);
    let expected = if fail.expected.is_empty() {
        "valid Liberty syntax".to_string()
    } else {
        fail.expected.into_owned()
    };
    ParseError {
        file: file.to_string(),
        line: before.matches('\n').count() + 1,
        column: text[line_start..offset].chars().count() + 1,
        expected,
        line_text: text[line_start..line_end]
            .trim_end_matches('\r')
            .to_string(),
    }
}

// whitespace

fn is_space(c: char) -> bool {
    matches!(c, ' ' | '\t' | '\r' | '\n')
}

fn is_inline_space(c: char) -> bool {
    matches!(c, ' ' | '\t')
}

// backslash line continuation
fn continuation(i: &str) -> Option<&str> {
    let rest = i.strip_prefix('\\')?;
    let rest = rest.trim_start_matches(is_inline_space);
    rest.strip_prefix("\r\n")
        .or_else(|| rest.strip_prefix('\n'))
}

fn block_comment(i: &str) -> Res<'_, ()> {
    let (rest, _) = tag("/*")(i)?;
    match take_until::<_, _, Fail>("*/")(rest) {
        Ok((rest, _)) => Ok((&rest[2..], ())),
        Err(_) => fail(i, "'*/' closing the comment"),
    }
}

fn blank(mut i: &str) -> Res<'_, ()> {
    loop {
        let (rest, _) = take_while(is_space)(i)?;
        i = rest;
        if i.starts_with("/*") {
            i = block_comment(i)?.0;
        } else if i.starts_with("//") {
            i = &i[i.find('\n').unwrap_or(i.len())..];
        } else if let Some(rest) = continuation(i) {
            i = rest;
        } else {
            return Ok((i, ()));
        }
    }
}

// spaces within one logical line
fn inline_blank(mut i: &str) -> Res<'_, ()> {
    loop {
        let (rest, _) = take_while(is_inline_space)(i)?;
        i = rest;
        if i.starts_with("/*") {
            i = block_comment(i)?.0;
        } else if let Some(rest) = continuation(i) {
            i = rest;
        } else {
            return Ok((i, ()));
        }
    }
}

// where a semicolon may be left out
fn at_line_end(i: &str) -> bool {
    i.is_empty() || i.starts_with(['\n', '\r', '}']) || i.starts_with("//") || i.starts_with("/*")
}

// tokens

fn identifier(i: &str) -> Res<'_, &str> {
    match i.chars().next() {
        Some(c) if c.is_ascii_alphabetic() || c == '_' => {
            take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.')(i)
        }
        _ => Err(Err::Error(Fail {
            at: i,
            expected: Cow::Borrowed("a name"),
        })),
    }
}

fn is_expression_char(c: char) -> bool {
    c.is_ascii_alphanumeric()
        || matches!(
            c,
            '_' | '.' | '+' | '-' | '!' | '&' | '|' | '*' | '^' | '\'' | '(' | ')' | '[' | ']'
        )
}

fn is_argument_char(c: char) -> bool {
    c.is_ascii_alphanumeric()
        || matches!(
            c,
            '_' | '.' | '+' | '-' | '!' | '&' | '|' | '*' | '^' | '\'' | '[' | ']' | ':'
        )
}

// a backslash keeps the next character, so \" and a continuation stay in the text
fn quoted(i: &str) -> Res<'_, &str> {
    let (body, _) = char('"')(i)?;
    let mut rest = body;
    loop {
        let (after, _) = take_while(|c| !matches!(c, '"' | '\\' | '\n'))(rest)?;
        let mut chars = after.chars();
        match chars.next() {
            Some('"') => return Ok((chars.as_str(), &body[..body.len() - after.len()])),
            Some('\\') => match chars.next() {
                Some('\r') => rest = chars.as_str().strip_prefix('\n').unwrap_or(chars.as_str()),
                Some(_) => rest = chars.as_str(),
                None => return fail(i, "'\"' closing the string"),
            },
            _ => return fail(i, "'\"' closing the string on the same line"),
        }
    }
}

// bare simple value such as top, 1ns or A & !B
fn bare_expression(i: &str) -> Res<'_, &str> {
    let (mut rest, _) = take_while1(is_expression_char)(i)?;
    loop {
        let (after, spaces) = take_while(is_inline_space)(rest)?;
        if spaces.is_empty() || !after.starts_with(is_expression_char) {
            break;
        }
        rest = take_while1(is_expression_char)(after)?.0;
    }
    Ok((rest, &i[..i.len() - rest.len()]))
}

fn simple_value(i: &str) -> Res<'_, Value> {
    if i.starts_with('"') {
        let (rest, text) = quoted(i)?;
        return Ok((rest, Value::quoted(text)));
    }
    match bare_expression(i) {
        Ok((rest, text)) => Ok((rest, Value::bare(text))),
        Err(Err::Error(_)) => fail(i, "a value after ':'"),
        Err(e) => Err(e),
    }
}

fn argument(i: &str) -> Res<'_, Value> {
    if i.starts_with('"') {
        let (rest, text) = quoted(i)?;
        return Ok((rest, Value::quoted(text)));
    }
    match take_while1::<_, _, Fail>(is_argument_char)(i) {
        Ok((rest, text)) => Ok((rest, Value::bare(text))),
        Err(_) => fail(i, "a value"),
    }
}

// index_N and values hold comma-separated numbers
fn is_number_list(name: &str) -> bool {
    name == "values"
        || name
            .strip_prefix("index_")
            .is_some_and(|n| !n.is_empty() && n.bytes().all(|b| b.is_ascii_digit()))
}

// spaces and continuations, never a bare line end, which ends the string
fn skip_list_space(bytes: &[u8], mut k: usize) -> usize {
    loop {
        match bytes.get(k) {
            Some(b' ' | b'\t' | b'\r') => k += 1,
            Some(b'\\') if bytes.get(k + 1) == Some(&b'\n') => k += 2,
            Some(b'\\') if bytes[k + 1..].starts_with(b"\r\n") => k += 3,
            _ => return k,
        }
    }
}

fn skip_digits(bytes: &[u8], mut k: usize) -> usize {
    while bytes.get(k).is_some_and(u8::is_ascii_digit) {
        k += 1;
    }
    k
}

// end of a finite number at start, or start when there is none
fn number_end(text: &str, start: usize) -> usize {
    let bytes = text.as_bytes();
    let mut k = start;
    if matches!(bytes.get(k), Some(b'+' | b'-')) {
        k += 1;
    }
    let whole = skip_digits(bytes, k);
    let mut digits = whole - k;
    k = whole;
    if bytes.get(k) == Some(&b'.') {
        let fraction = skip_digits(bytes, k + 1);
        digits += fraction - k - 1;
        k = fraction;
    }
    if digits == 0 {
        return start;
    }
    let mut plain = digits <= 300;
    if matches!(bytes.get(k), Some(b'e' | b'E')) {
        let mut exponent = k + 1;
        if matches!(bytes.get(exponent), Some(b'+' | b'-')) {
            exponent += 1;
        }
        let end = skip_digits(bytes, exponent);
        if end == exponent {
            return start;
        }
        k = end;
        plain = false;
    }

    // only an exponent or more than 300 digits can overflow
    if plain || text[start..k].parse::<f64>().is_ok_and(f64::is_finite) {
        k
    } else {
        start
    }
}

// a quoted list of numbers in one pass, or the offset of the first item that is not a number
fn quoted_numbers(i: &str) -> Result<(&str, &str), usize> {
    let bytes = i.as_bytes();
    let mut k = 1;
    loop {
        let start = skip_list_space(bytes, k);
        let end = number_end(i, start);
        if end == start {
            return Err(start);
        }
        k = skip_list_space(bytes, end);
        match bytes.get(k) {
            Some(b',') => k += 1,
            Some(b'"') => return Ok((&i[k + 1..], &i[1..k])),
            _ => return Err(start),
        }
    }
}

fn number_argument<'a>(i: &'a str, name: &str) -> Res<'a, Value> {
    let start = if i.starts_with('"') {
        match quoted_numbers(i) {
            Ok((rest, text)) => return Ok((rest, Value::quoted(text))),
            Err(start) => {
                // an open string is reported as such
                quoted(i)?;
                start
            }
        }
    } else {
        let (rest, value) = argument(i)?;
        if number_end(&value.text, 0) == value.text.len() {
            return Ok((rest, value));
        }
        0
    };
    let item = i[start..]
        .split([',', '"', ')', '\\', '\n'])
        .next()
        .unwrap_or("")
        .trim_end();
    fail(
        &i[start..],
        format!("a number in the {name} list, not {item:?}"),
    )
}

fn arguments<'a>(i: &'a str, numbers: Option<&str>) -> Res<'a, Vec<Value>> {
    let (mut i, _) = blank(i)?;
    let mut values = Vec::new();
    if let Some(rest) = i.strip_prefix(')') {
        return Ok((rest, values));
    }
    loop {
        let (rest, value) = match numbers {
            Some(name) => number_argument(i, name)?,
            None => argument(i)?,
        };
        values.push(value);
        let (rest, _) = blank(rest)?;
        if let Some(rest) = rest.strip_prefix(',') {
            i = blank(rest)?.0;
        } else if let Some(rest) = rest.strip_prefix(')') {
            return Ok((rest, values));
        } else {
            return fail(rest, "',' or ')' in the value list");
        }
    }
}

fn statement_end(i: &str) -> Res<'_, ()> {
    let (i, _) = inline_blank(i)?;
    if let Some(rest) = i.strip_prefix(';') {
        Ok((rest, ()))
    } else if at_line_end(i) {
        Ok((i, ()))
    } else {
        fail(i, "';' or a line end after the value")
    }
}

// statements

// A plain Error means that no name starts here, and the caller reports what it expected.
fn statement(i: &str, depth: usize) -> Res<'_, Item> {
    let (rest, name) = identifier(i)?;
    let (rest, _) = inline_blank(rest)?;

    if let Some(rest) = rest.strip_prefix(':') {
        let (rest, _) = inline_blank(rest)?;
        let (rest, value) = simple_value(rest)?;
        let (rest, _) = statement_end(rest)?;
        return Ok((
            rest,
            Item::Simple {
                name: name.to_string(),
                value,
            },
        ));
    }

    let Some(rest) = rest.strip_prefix('(') else {
        return fail(rest, format!("':' or '(' after {name}"));
    };
    let (rest, values) = arguments(rest, is_number_list(name).then_some(name))?;
    let (after, _) = blank(rest)?;
    if after.starts_with('{') {
        if depth >= MAX_DEPTH {
            return fail(i, format!("groups nested at most {MAX_DEPTH} deep"));
        }
        let (rest, group) = group_body(after, name, values, depth + 1)?;
        return Ok((rest, Item::Group(group)));
    }

    let (rest, _) = statement_end(rest)?;
    if name == "define" {
        Ok((rest, Item::Define(values)))
    } else {
        Ok((
            rest,
            Item::Complex {
                name: name.to_string(),
                values,
            },
        ))
    }
}

fn group_body<'a>(open: &'a str, kind: &str, args: Vec<Value>, depth: usize) -> Res<'a, Group> {
    let mut group = Group::new(kind, args);
    let mut i = &open[1..];
    loop {
        let (rest, _) = blank(i)?;
        if let Some(rest) = rest.strip_prefix('}') {
            return Ok((rest, group));
        }
        if rest.is_empty() {
            return fail(
                open,
                format!("'}}' closing {} before the end of the file", group.label()),
            );
        }
        match statement(rest, depth) {
            Ok((rest, item)) => {
                group.items.push(item);
                i = rest;
            }
            Err(Err::Error(_)) => return fail(rest, "an attribute, a group or '}'"),
            Err(e) => return Err(e),
        }
    }
}

fn library(text: &str) -> Res<'_, Group> {
    let (start, _) = blank(text)?;
    let (rest, item) = match statement(start, 0) {
        Ok(done) => done,
        Err(Err::Error(_)) => return fail(start, "a library group"),
        Err(e) => return Err(e),
    };
    let Item::Group(group) = item else {
        return fail(start, "a library group");
    };
    if group.kind != "library" {
        return fail(start, "a library group");
    }
    let (rest, _) = blank(rest)?;
    if !rest.is_empty() {
        return fail(rest, "the end of the file after the library group");
    }
    Ok((rest, group))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parse(text: &str) -> Group {
        parse_str(text, "test.lib").unwrap_or_else(|e| panic!("{e}"))
    }

    fn error(text: &str) -> ParseError {
        parse_str(text, "test.lib").expect_err("parse must fail")
    }

    #[test]
    fn simple_values_keep_their_text() {
        let lib = parse(
            "library (x) {\n  a : \"input\";\n  b : 1.0000000000;\n  c : top\n  d : -1e-3 ;\n  e : 1ns;\n  f : A & !B;\n  g : (A&B) }\n",
        );
        assert_eq!(lib.attr("a"), Some(&Value::quoted("input")));
        assert_eq!(lib.attr("b"), Some(&Value::bare("1.0000000000")));
        assert_eq!(lib.attr("c"), Some(&Value::bare("top")));
        assert_eq!(lib.attr("d"), Some(&Value::bare("-1e-3")));
        assert_eq!(lib.attr("e"), Some(&Value::bare("1ns")));
        assert_eq!(lib.attr("f"), Some(&Value::bare("A & !B")));
        assert_eq!(lib.attr("g"), Some(&Value::bare("(A&B)")));
    }

    #[test]
    fn complex_define_and_group_arguments() {
        let lib = parse(
            "library (\"x\") {\n define(a,b,string);\n cap(1.0, \"pf\")\n timing () { }\n ff (IQ,IQ_N) {\n }\n v(\"1, 2\", \\\n   \"3, 4\");\n}",
        );
        assert_eq!(lib.args, vec![Value::quoted("x")]);
        assert_eq!(
            lib.items[0],
            Item::Define(vec![
                Value::bare("a"),
                Value::bare("b"),
                Value::bare("string")
            ])
        );
        assert_eq!(
            lib.complex("cap").unwrap(),
            &[Value::bare("1.0"), Value::quoted("pf")]
        );
        assert_eq!(lib.groups("timing").next().unwrap().args, vec![]);
        assert_eq!(
            lib.groups("ff").next().unwrap().args,
            vec![Value::bare("IQ"), Value::bare("IQ_N")]
        );
        assert_eq!(
            lib.complex("v").unwrap(),
            &[Value::quoted("1, 2"), Value::quoted("3, 4")]
        );
    }

    #[test]
    fn comments_are_dropped() {
        let lib = parse(
            "/* head */ library (x) { // note\n a : 1; /* b : 2; */\n c : \"//\" ; }\n// end",
        );
        assert_eq!(lib.items.len(), 2);
        assert_eq!(lib.attr("c"), Some(&Value::quoted("//")));
    }

    #[test]
    fn error_positions_are_one_based() {
        let e = error("library (x) {\n  a : ;\n}\n");
        assert_eq!((e.line, e.column), (2, 7));
        assert_eq!(e.line_text, "  a : ;");
        assert!(e.expected.contains("value"), "{}", e.expected);
        assert!(e.to_string().starts_with("test.lib:2:7: expected"), "{e}");
    }

    #[test]
    fn garbled_statements_fail() {
        assert_eq!(error("library (x) {\n a : 1 b : 2;\n}").line, 2);
        assert_eq!(error("library (x) {\n a (1 2);\n}").line, 2);
        assert_eq!(error("library (x) {\n a (1, );\n}").line, 2);
        assert_eq!(error("library (x) {\n a = 1;\n}").line, 2);
        assert_eq!(error("library (x) {\n a : 1;\n};").line, 3);
        assert_eq!(error("library (x) {\n /* open\n}").line, 2);
        assert_eq!(error("cell (x) {\n}").line, 1);
        assert_eq!(error("library (x) {\n}\nlibrary (y) {\n}").line, 3);
    }

    #[test]
    fn crlf_escapes_and_compact_text() {
        let lib = parse("library (x) {\r\n a : \"b\\\"c\";\r\n v(1, \\\r\n 2);\r\n}\r\n");
        assert_eq!(lib.attr("a"), Some(&Value::quoted("b\\\"c")));
        assert_eq!(
            lib.complex("v").unwrap(),
            &[Value::bare("1"), Value::bare("2")]
        );
        let continued = parse("library (x) {\r\n t : \"L, \\\r\nH\";\r\n}\r\n");
        assert_eq!(continued.attr("t").unwrap().text, "L, \\\r\nH");
        let compact = parse("library(x){a:1;b:\"2\";c(3);d(){}}");
        assert_eq!(compact.items.len(), 4);
    }

    #[test]
    fn strings_end_on_their_line() {
        let e = error("library (x) {\n a : \"open;\n b : \"shut\";\n}");
        assert_eq!((e.line, e.column), (2, 6));
        let e = error("library (x) {\n a : \"open\\");
        assert_eq!((e.line, e.column), (2, 6));
    }

    #[test]
    fn nesting_is_bounded() {
        let deep = "g () {".repeat(MAX_DEPTH + 1) + &"}".repeat(MAX_DEPTH + 1);
        let e = error(&format!("library (x) {{ {deep} }}"));
        assert!(e.expected.contains("nested"), "{}", e.expected);
    }
}
