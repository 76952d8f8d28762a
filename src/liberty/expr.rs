use std::fmt;

use anyhow::{Result, bail};

/// Operator set of an expression: Liberty's own (function, when), or the Verilog operators of
/// sdf_cond.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Dialect {
    Liberty,
    Verilog,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Operator {
    And,
    Or,
    Xor,
    Equal,
    NotEqual,
}

impl Operator {
    fn apply(self, left: bool, right: bool) -> bool {
        match self {
            Operator::And => left & right,
            Operator::Or => left | right,
            Operator::Xor | Operator::NotEqual => left ^ right,
            Operator::Equal => left == right,
        }
    }
}

/// One node of the tree. Each node keeps the spelling of its own tokens and the blanks before
/// them, so an expression is written back as it was read.
#[derive(Debug, Clone, PartialEq)]
pub enum Node {
    Constant { value: bool, text: String, space: String },
    Name { name: String, space: String },
    Not { symbol: char, space: String, operand: Box<Node> },
    Prime { operand: Box<Node>, space: String },
    // an empty symbol is Liberty's AND by juxtaposition
    Binary { operator: Operator, symbol: String, space: String, left: Box<Node>, right: Box<Node> },
    Parenthesised { space: String, inner: Box<Node>, closing_space: String },
}

#[derive(Debug, Clone, PartialEq)]
pub struct Expression {
    pub dialect: Dialect,
    pub root: Node,
    pub trailing: String,
}

impl Expression {
    pub fn parse(text: &str, dialect: Dialect) -> Result<Expression> {
        let (tokens, trailing) = tokens(text, dialect)?;
        if tokens.is_empty() {
            bail!("'{text}' is an empty boolean expression");
        }
        let mut parser = Parser { tokens: &tokens, at: 0, text, dialect };
        let root = parser.level(0)?;
        if let Some(token) = tokens.get(parser.at) {
            bail!("'{text}' has '{}' at column {} where the expression should end", token.text, token.column);
        }
        Ok(Expression { dialect, root, trailing: trailing.to_string() })
    }

    /// Every name of the expression, once each, in order of first use.
    pub fn names(&self) -> Vec<String> {
        let mut names = Vec::new();
        visit(&self.root, &mut |name| {
            if !names.iter().any(|known| known == name) {
                names.push(name.to_string());
            }
        });
        names
    }

    /// Replaces every use of the name `from`, and returns how many there were.
    pub fn rename(&mut self, from: &str, to: &str) -> usize {
        rename_node(&mut self.root, from, to)
    }

    /// The value with each name's level given by `level`; a name without one is an error.
    pub fn evaluate(&self, level: &dyn Fn(&str) -> Option<bool>) -> Result<bool> {
        evaluate_node(&self.root, level)
    }
}

impl fmt::Display for Expression {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write_node(f, &self.root)?;
        f.write_str(&self.trailing)
    }
}

fn visit<'a>(node: &'a Node, found: &mut dyn FnMut(&'a str)) {
    match node {
        Node::Constant { .. } => {}
        Node::Name { name, .. } => found(name),
        Node::Not { operand, .. } | Node::Prime { operand, .. } => visit(operand, found),
        Node::Binary { left, right, .. } => {
            visit(left, found);
            visit(right, found);
        }
        Node::Parenthesised { inner, .. } => visit(inner, found),
    }
}

fn rename_node(node: &mut Node, from: &str, to: &str) -> usize {
    match node {
        Node::Constant { .. } => 0,
        Node::Name { name, .. } => {
            if name == from {
                *name = to.to_string();
                1
            } else {
                0
            }
        }
        Node::Not { operand, .. } | Node::Prime { operand, .. } => rename_node(operand, from, to),
        Node::Binary { left, right, .. } => rename_node(left, from, to) + rename_node(right, from, to),
        Node::Parenthesised { inner, .. } => rename_node(inner, from, to),
    }
}

fn evaluate_node(node: &Node, level: &dyn Fn(&str) -> Option<bool>) -> Result<bool> {
    Ok(match node {
        Node::Constant { value, .. } => *value,
        Node::Name { name, .. } => match level(name) {
            Some(value) => value,
            None => bail!("the expression names {name}, which has no level here"),
        },
        Node::Not { operand, .. } | Node::Prime { operand, .. } => !evaluate_node(operand, level)?,
        Node::Binary { operator, left, right, .. } => operator.apply(evaluate_node(left, level)?, evaluate_node(right, level)?),
        Node::Parenthesised { inner, .. } => evaluate_node(inner, level)?,
    })
}

fn write_node(f: &mut fmt::Formatter<'_>, node: &Node) -> fmt::Result {
    match node {
        Node::Constant { text, space, .. } => write!(f, "{space}{text}"),
        Node::Name { name, space } => write!(f, "{space}{name}"),
        Node::Not { symbol, space, operand } => {
            write!(f, "{space}{symbol}")?;
            write_node(f, operand)
        }
        Node::Prime { operand, space } => {
            write_node(f, operand)?;
            write!(f, "{space}'")
        }
        Node::Binary { symbol, space, left, right, .. } => {
            write_node(f, left)?;
            write!(f, "{space}{symbol}")?;
            write_node(f, right)
        }
        Node::Parenthesised { space, inner, closing_space } => {
            write!(f, "{space}(")?;
            write_node(f, inner)?;
            write!(f, "{closing_space})")
        }
    }
}

// tokens

#[derive(Debug, Clone, Copy, PartialEq)]
enum Kind {
    Name,
    Constant(bool),
    Not,
    Prime,
    Binary(Operator, usize),
    Open,
    Close,
}

#[derive(Debug)]
struct Token<'a> {
    kind: Kind,
    text: &'a str,
    space: &'a str,
    column: usize,
}

// binding levels, loosest first
const LIBERTY_LEVELS: usize = 3;
const VERILOG_LEVELS: usize = 6;

fn levels(dialect: Dialect) -> usize {
    match dialect {
        Dialect::Liberty => LIBERTY_LEVELS,
        Dialect::Verilog => VERILOG_LEVELS,
    }
}

fn is_name_start(c: u8) -> bool {
    c.is_ascii_alphabetic() || c == b'_'
}

fn is_name_part(c: u8) -> bool {
    c.is_ascii_alphanumeric() || c == b'_'
}

// a name, then optionally one bus bit or range: A, A_N, DM[2], D[0:3]
fn name_length(rest: &[u8]) -> Option<usize> {
    if !rest.first().copied().is_some_and(is_name_start) {
        return None;
    }
    let mut length = rest.iter().take_while(|c| is_name_part(**c)).count();
    if rest.get(length) == Some(&b'[') {
        let index = &rest[length + 1..];
        let digits = index.iter().take_while(|c| c.is_ascii_digit() || **c == b':').count();
        let inside = &index[..digits];
        let well_formed = !inside.is_empty()
            && inside.split(|c| *c == b':').count() <= 2
            && inside.split(|c| *c == b':').all(|part| !part.is_empty());
        if well_formed && index.get(digits) == Some(&b']') {
            length += digits + 2;
        }
    }
    Some(length)
}

// Verilog constants of one bit: 0, 1, 1'b0, 'b1, 1'B1
fn verilog_constant(rest: &[u8]) -> Option<(bool, usize)> {
    let width = if rest.starts_with(b"1'") { 1 } else { 0 };
    let after = &rest[width..];
    if after.len() >= 3 && after[0] == b'\'' && matches!(after[1], b'b' | b'B') && matches!(after[2], b'0' | b'1') {
        return Some((after[2] == b'1', width + 3));
    }
    match rest.first() {
        Some(b'0') => Some((false, 1)),
        Some(b'1') => Some((true, 1)),
        _ => None,
    }
}

fn operator(rest: &[u8], dialect: Dialect) -> Option<(Kind, usize)> {
    use Operator::*;
    let binary = |operator, level, length| Some((Kind::Binary(operator, level), length));
    match dialect {
        Dialect::Liberty => match rest[0] {
            b'!' => Some((Kind::Not, 1)),
            b'\'' => Some((Kind::Prime, 1)),
            b'|' | b'+' => binary(Or, 0, 1),
            b'&' | b'*' => binary(And, 1, 1),
            b'^' => binary(Xor, 2, 1),
            _ => None,
        },
        Dialect::Verilog => {
            for (spelling, operator, level) in
                [("===", Equal, 5), ("!==", NotEqual, 5), ("==", Equal, 5), ("!=", NotEqual, 5), ("||", Or, 0), ("&&", And, 1)]
            {
                if rest.starts_with(spelling.as_bytes()) {
                    return binary(operator, level, spelling.len());
                }
            }
            match rest[0] {
                b'!' | b'~' => Some((Kind::Not, 1)),
                b'|' => binary(Or, 2, 1),
                b'^' => binary(Xor, 3, 1),
                b'&' => binary(And, 4, 1),
                _ => None,
            }
        }
    }
}

fn tokens(text: &str, dialect: Dialect) -> Result<(Vec<Token<'_>>, &str)> {
    let bytes = text.as_bytes();
    let mut out = Vec::new();
    let mut at = 0;
    loop {
        let start = at;
        while at < bytes.len() && matches!(bytes[at], b' ' | b'\t' | b'\r' | b'\n') {
            at += 1;
        }
        if at == bytes.len() {
            return Ok((out, &text[start..]));
        }
        let rest = &bytes[at..];
        let constant = match dialect {
            Dialect::Liberty => match rest[0] {
                b'0' => Some((false, 1)),
                b'1' => Some((true, 1)),
                _ => None,
            },
            Dialect::Verilog => verilog_constant(rest),
        };
        let (kind, length) = if let Some(length) = name_length(rest) {
            (Kind::Name, length)
        } else if let Some((value, length)) = constant {
            (Kind::Constant(value), length)
        } else if rest[0] == b'(' {
            (Kind::Open, 1)
        } else if rest[0] == b')' {
            (Kind::Close, 1)
        } else if let Some(found) = operator(rest, dialect) {
            found
        } else {
            let character = text[at..].chars().next().unwrap_or_default();
            bail!("'{text}' has '{character}' at column {}, which is not part of a boolean expression", at + 1);
        };

        // a constant run into a name, as in 1A or 10
        if matches!(kind, Kind::Constant(_)) && rest.get(length).copied().is_some_and(is_name_part) {
            bail!("'{text}' has a malformed constant or name at column {}", at + 1);
        }
        out.push(Token { kind, text: &text[at..at + length], space: &text[start..at], column: at + 1 });
        at += length;
    }
}

// parser

struct Parser<'a, 'b> {
    tokens: &'b [Token<'a>],
    at: usize,
    text: &'a str,
    dialect: Dialect,
}

impl Parser<'_, '_> {
    fn peek(&self) -> Option<&Token<'_>> {
        self.tokens.get(self.at)
    }

    fn starts_operand(&self) -> bool {
        self.peek().is_some_and(|token| matches!(token.kind, Kind::Name | Kind::Constant(_) | Kind::Not | Kind::Open))
    }

    // binary operators of one level, left associative
    fn level(&mut self, level: usize) -> Result<Node> {
        if level == levels(self.dialect) {
            return self.unary();
        }
        let mut left = self.level(level + 1)?;
        loop {
            let (operator, symbol, space) = match self.peek() {
                Some(Token { kind: Kind::Binary(operator, found), text, space, .. }) if *found == level => {
                    let found = (*operator, text.to_string(), space.to_string());
                    self.at += 1;
                    found
                }
                // operands side by side are ANDed in Liberty
                _ if self.dialect == Dialect::Liberty && level == 1 && self.starts_operand() => (Operator::And, String::new(), String::new()),
                _ => break,
            };
            let right = self.level(level + 1)?;
            left = Node::Binary { operator, symbol, space, left: Box::new(left), right: Box::new(right) };
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Node> {
        if let Some(Token { kind: Kind::Not, text, space, .. }) = self.peek() {
            let (symbol, space) = (text.chars().next().unwrap_or('!'), space.to_string());
            self.at += 1;
            return Ok(Node::Not { symbol, space, operand: Box::new(self.unary()?) });
        }
        let mut operand = self.primary()?;
        while let Some(Token { kind: Kind::Prime, space, .. }) = self.peek() {
            operand = Node::Prime { operand: Box::new(operand), space: space.to_string() };
            self.at += 1;
        }
        Ok(operand)
    }

    fn primary(&mut self) -> Result<Node> {
        let Some(token) = self.peek() else {
            bail!("'{}' ends where an operand should be", self.text);
        };
        let space = token.space.to_string();
        let node = match token.kind {
            Kind::Name => Node::Name { name: token.text.to_string(), space },
            Kind::Constant(value) => Node::Constant { value, text: token.text.to_string(), space },
            Kind::Open => {
                let column = token.column;
                self.at += 1;
                let inner = self.level(0)?;
                match self.peek() {
                    Some(Token { kind: Kind::Close, space: closing_space, .. }) => {
                        let closing_space = closing_space.to_string();
                        self.at += 1;
                        return Ok(Node::Parenthesised { space, inner: Box::new(inner), closing_space });
                    }
                    _ => bail!("'{}' has an unclosed parenthesis at column {column}", self.text),
                }
            }
            _ => bail!("'{}' has '{}' at column {} where an operand should be", self.text, token.text, token.column),
        };
        self.at += 1;
        Ok(node)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn liberty(text: &str) -> Expression {
        Expression::parse(text, Dialect::Liberty).unwrap()
    }

    fn verilog(text: &str) -> Expression {
        Expression::parse(text, Dialect::Verilog).unwrap()
    }

    fn value(expression: &Expression, high: &[&str]) -> bool {
        let known = expression.names();
        expression
            .evaluate(&|name| known.iter().any(|k| k == name).then(|| high.contains(&name)))
            .unwrap()
    }

    #[test]
    fn written_back_exactly() {
        for text in ["!CLK&D&!Q", "(CLK*M0)", "(!VPWR + VGND)", "A B' C", "  (A1 & !S) | (A0&S) ", "!(A^B)'", "((A))", "DM[2]&D[0:3]"] {
            assert_eq!(liberty(text).to_string(), text);
        }
        for text in ["  DM[2]==1'b0 & DM[1]==1'b1 ", "A == 1'b1 && S === 1'B0", "~A || !B != 'b1", "(A)&&1"] {
            assert_eq!(verilog(text).to_string(), text);
        }
    }

    #[test]
    fn liberty_precedence() {
        assert!(value(&liberty("A|B&!C"), &["A", "C"]));
        assert!(!value(&liberty("(A|B)&!C"), &["A", "C"]));
        assert!(value(&liberty("A B' C"), &["A", "C"]));
        assert!(!value(&liberty("A^C"), &["A", "C"]));
        assert!(value(&liberty("A*C+0"), &["A", "C"]));

        // ^ binds tighter than &, and & tighter than +
        assert!(!value(&liberty("A&B^C"), &["B", "C"]));
        assert!(value(&liberty("A&B^C"), &["A", "B"]));
        assert!(value(&liberty("A+B C"), &["A"]));
        assert!(!value(&liberty("(A+B) C"), &["A"]));
        assert!(value(&liberty("A'"), &[]));
        assert!(!value(&liberty("(A+B)'"), &["B"]));
    }

    #[test]
    fn verilog_precedence() {
        // == before &, & before ^, ^ before |, | before &&, && before ||
        assert!(value(&verilog("A==1'b0 & B==1'b1"), &["B"]));
        assert!(!value(&verilog("A==1'b0 & B==1'b1"), &["A", "B"]));
        assert!(value(&verilog("A ^ B & C"), &["A", "B"]));
        assert!(!value(&verilog("(A ^ B) & C"), &["A", "B"]));
        assert!(value(&verilog("A | B ^ C"), &["A", "B", "C"]));
        assert!(value(&verilog("A || B && C"), &["A"]));
        assert!(!value(&verilog("(A || B) && C"), &["A"]));
        assert!(value(&verilog("!A == 1'b1"), &[]));
        assert!(value(&verilog("~A != 1'b1"), &["A"]));
        assert!(value(&verilog("A === 'b1"), &["A"]));
    }

    #[test]
    fn rename_takes_whole_names_only() {
        let mut expression = liberty("A&A_N | !A' + (A_N A)");
        assert_eq!(expression.names(), ["A", "A_N"]);
        assert_eq!(expression.rename("A", "B"), 3);
        assert_eq!(expression.to_string(), "B&A_N | !B' + (A_N B)");
        assert_eq!(expression.rename("A", "B"), 0);

        let mut bits = verilog("DM[2]==1'b0 & DM==1'b1 & DMA==1'b0");
        assert_eq!(bits.rename("DM", "MODE"), 1);
        assert_eq!(bits.to_string(), "DM[2]==1'b0 & MODE==1'b1 & DMA==1'b0");
    }

    #[test]
    fn garbled_expressions_name_their_text() {
        for text in ["", "  ", "A&", "(A&B", "A&B)", "A&&B", "A$B", "&A", "A|()", "1A", "A[", "!", "A==1'b1"] {
            let error = Expression::parse(text, Dialect::Liberty).unwrap_err().to_string();
            assert!(error.contains(&format!("'{text}'")), "{text}: {error}");
        }
        for text in ["", "A ==", "A == 1'b2", "A = 1'b1", "A &&& B", "(A", "A'", "A + B", "1'b1 1'b0", "A @ B"] {
            let error = Expression::parse(text, Dialect::Verilog).unwrap_err().to_string();
            assert!(error.contains(&format!("'{text}'")), "{text}: {error}");
        }
    }

    #[test]
    fn unknown_name_fails_evaluation() {
        let expression = liberty("A&B");
        let error = expression.evaluate(&|name| (name == "A").then_some(true)).unwrap_err().to_string();
        assert!(error.contains("B"), "{error}");
    }
}
