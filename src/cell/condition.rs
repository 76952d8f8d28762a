use anyhow::{Result, bail};

/// A Liberty boolean expression over pin names, as in `when` and `function`.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Condition {
    Constant(bool),
    Pin(String),
    Not(Box<Condition>),
    And(Box<Condition>, Box<Condition>),
    Or(Box<Condition>, Box<Condition>),
    Xor(Box<Condition>, Box<Condition>),
}

impl Condition {
    /// Every pin the expression names, once each, in order of first use.
    pub fn pins(&self) -> Vec<String> {
        let mut pins = Vec::new();
        self.collect_pins(&mut pins);
        pins
    }

    fn collect_pins(&self, pins: &mut Vec<String>) {
        match self {
            Condition::Constant(_) => {}
            Condition::Pin(name) => {
                if !pins.contains(name) {
                    pins.push(name.clone());
                }
            }
            Condition::Not(inner) => inner.collect_pins(pins),
            Condition::And(a, b) | Condition::Or(a, b) | Condition::Xor(a, b) => {
                a.collect_pins(pins);
                b.collect_pins(pins);
            }
        }
    }

    /// The value under the given levels, which must name every pin of the expression.
    pub fn evaluate(&self, levels: &[(String, bool)]) -> Result<bool> {
        Ok(match self {
            Condition::Constant(value) => *value,
            Condition::Pin(name) => match levels.iter().find(|(pin, _)| pin == name) {
                Some((_, level)) => *level,
                None => bail!("the expression names {name}, which has no level here"),
            },
            Condition::Not(inner) => !inner.evaluate(levels)?,
            Condition::And(a, b) => a.evaluate(levels)? & b.evaluate(levels)?,
            Condition::Or(a, b) => a.evaluate(levels)? | b.evaluate(levels)?,
            Condition::Xor(a, b) => a.evaluate(levels)? ^ b.evaluate(levels)?,
        })
    }

    /// Every assignment of `pins`, first pin most significant and all zeros first, under which
    /// the expression is true. A pin of the expression outside `pins` is an error.
    pub fn true_states(&self, pins: &[String]) -> Result<Vec<Vec<(String, bool)>>> {
        if let Some(outside) = self.pins().into_iter().find(|pin| !pins.contains(pin)) {
            bail!("names {outside}, which is not among {}", pins.join(", "));
        }
        if pins.len() > super::MAX_INPUTS {
            bail!("{} pins, more than the {} that are enumerated", pins.len(), super::MAX_INPUTS);
        }
        let count = pins.len();
        let mut states = Vec::new();
        for index in 0..1u32 << count {
            let levels: Vec<(String, bool)> =
                pins.iter().enumerate().map(|(position, pin)| (pin.clone(), index & (1 << (count - 1 - position)) != 0)).collect();
            if self.evaluate(&levels)? {
                states.push(levels);
            }
        }
        Ok(states)
    }
}

fn check_side(side: &[(String, bool)]) -> Result<()> {
    if side.is_empty() {
        bail!("a side state with no pin has no condition");
    }
    for (index, (pin, _)) in side.iter().enumerate() {
        if !is_pin_name(pin) {
            bail!("side pin '{pin}' is not a plain pin name");
        }
        if side[..index].iter().any(|(other, _)| other == pin) {
            bail!("side pin {pin} is given twice");
        }
    }
    Ok(())
}

/// The `when` of a side state in Liberty syntax, pins in the state's order (A1&!S).
pub fn when_text(side: &[(String, bool)]) -> Result<String> {
    check_side(side)?;
    Ok(side.iter().map(|(pin, high)| format!("{}{pin}", if *high { "" } else { "!" })).collect::<Vec<_>>().join("&"))
}

/// The `sdf_cond` of a side state, as SDF writes a condition (A1 == 1'b1 && S == 1'b0).
pub fn sdf_cond_text(side: &[(String, bool)]) -> Result<String> {
    check_side(side)?;
    Ok(side.iter().map(|(pin, high)| format!("{pin} == 1'b{}", u8::from(*high))).collect::<Vec<_>>().join(" && "))
}

/// Reads an `sdf_cond` of the form that sdf_cond_text writes: pin levels joined by &&.
pub fn parse_sdf_cond(text: &str) -> Result<Vec<(String, bool)>> {
    let mut levels: Vec<(String, bool)> = Vec::new();
    for term in text.split("&&") {
        let Some((pin, level)) = term.split_once("==") else {
            bail!("sdf_cond term '{}' is not PIN == 1'bV", term.trim());
        };
        let (pin, level) = (pin.trim(), level.trim());
        if !is_pin_name(pin) {
            bail!("sdf_cond term '{}' names no pin", term.trim());
        }
        let high = match level {
            "1'b1" => true,
            "1'b0" => false,
            _ => bail!("sdf_cond term '{}' compares with '{level}', not 1'b0 or 1'b1", term.trim()),
        };
        if levels.iter().any(|(known, _)| known == pin) {
            bail!("sdf_cond '{}' names {pin} twice", text.trim());
        }
        levels.push((pin.to_string(), high));
    }
    Ok(levels)
}

fn is_pin_name(text: &str) -> bool {
    let mut characters = text.chars();
    characters.next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && characters.all(|other| other.is_ascii_alphanumeric() || other == '_')
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Pin(String),
    Constant(bool),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut out = Vec::new();
    let characters: Vec<char> = text.chars().collect();
    let mut index = 0;
    while index < characters.len() {
        let character = characters[index];
        let token = match character {
            ' ' | '\t' => {
                index += 1;
                continue;
            }
            '!' => Token::Not,
            '\'' => Token::Prime,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            '0' => Token::Constant(false),
            '1' => Token::Constant(true),
            c if c.is_ascii_alphabetic() || c == '_' => {
                let start = index;
                while index < characters.len() && (characters[index].is_ascii_alphanumeric() || characters[index] == '_') {
                    index += 1;
                }
                out.push(Token::Pin(characters[start..index].iter().collect()));
                continue;
            }
            other => bail!("'{other}' in '{text}' is not part of a Liberty boolean expression"),
        };
        out.push(token);
        index += 1;
    }
    Ok(out)
}

/// Parses a Liberty boolean expression. Precedence, lowest first: | and +, then & and * and a
/// space between operands, then ^, then ! and the postfix '.
pub fn parse_condition(text: &str) -> Result<Condition> {
    let tokens = tokens(text)?;
    if tokens.is_empty() {
        bail!("an empty boolean expression");
    }
    let mut parser = Parser { tokens: &tokens, at: 0, text };
    let condition = parser.or()?;
    if parser.at != tokens.len() {
        bail!("'{text}' has {:?} where the expression should end", tokens[parser.at]);
    }
    Ok(condition)
}

struct Parser<'a> {
    tokens: &'a [Token],
    at: usize,
    text: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> Result<Condition> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            left = Condition::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Condition> {
        let mut left = self.xor()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.at += 1,
                // operands side by side are ANDed
                Some(Token::Pin(_) | Token::Constant(_) | Token::Not | Token::Open) => {}
                _ => break,
            }
            left = Condition::And(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Condition> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            left = Condition::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Condition> {
        if self.peek() == Some(&Token::Not) {
            self.at += 1;
            return Ok(Condition::Not(Box::new(self.unary()?)));
        }
        let mut operand = self.primary()?;
        while self.peek() == Some(&Token::Prime) {
            self.at += 1;
            operand = Condition::Not(Box::new(operand));
        }
        Ok(operand)
    }

    fn primary(&mut self) -> Result<Condition> {
        let token = self.peek().cloned();
        self.at += 1;
        match token {
            Some(Token::Pin(name)) => Ok(Condition::Pin(name)),
            Some(Token::Constant(value)) => Ok(Condition::Constant(value)),
            Some(Token::Open) => {
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("'{}' has an unclosed parenthesis", self.text);
                }
                self.at += 1;
                Ok(inner)
            }
            Some(other) => bail!("'{}' has {other:?} where an operand should be", self.text),
            None => bail!("'{}' ends where an operand should be", self.text),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn levels(pairs: &[(&str, bool)]) -> Vec<(String, bool)> {
        pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
    }

    #[test]
    fn when_and_sdf_cond_of_one_side_pin() {
        assert_eq!(when_text(&levels(&[("S", false)])).unwrap(), "!S");
        assert_eq!(when_text(&levels(&[("S", true)])).unwrap(), "S");
        assert_eq!(sdf_cond_text(&levels(&[("S", false)])).unwrap(), "S == 1'b0");
        assert_eq!(sdf_cond_text(&levels(&[("S", true)])).unwrap(), "S == 1'b1");
    }

    #[test]
    fn when_and_sdf_cond_of_two_side_pins() {
        let cases = [
            ([("A1", false), ("S", false)], "!A1&!S", "A1 == 1'b0 && S == 1'b0"),
            ([("A1", true), ("S", false)], "A1&!S", "A1 == 1'b1 && S == 1'b0"),
            ([("A1", false), ("S", true)], "!A1&S", "A1 == 1'b0 && S == 1'b1"),
            ([("A1", true), ("S", true)], "A1&S", "A1 == 1'b1 && S == 1'b1"),
        ];
        for (side, when, sdf_cond) in cases {
            let side = levels(&side);
            assert_eq!(when_text(&side).unwrap(), when);
            assert_eq!(sdf_cond_text(&side).unwrap(), sdf_cond);

            // each reads back as the state it was written from, and as no other
            assert_eq!(parse_sdf_cond(sdf_cond).unwrap(), side);
            let pins = vec!["A1".to_string(), "S".to_string()];
            assert_eq!(parse_condition(when).unwrap().true_states(&pins).unwrap(), vec![side]);
        }
    }

    #[test]
    fn side_states_without_a_condition_fail() {
        assert!(when_text(&[]).is_err());
        assert!(sdf_cond_text(&[]).is_err());
        assert!(when_text(&levels(&[("S", true), ("S", false)])).is_err());
        assert!(when_text(&levels(&[("A 1", true)])).is_err());
        assert!(sdf_cond_text(&levels(&[("1A", true)])).is_err());
    }

    #[test]
    fn garbled_sdf_cond_fails() {
        for text in ["", "S", "S == 1", "S == 1'b2", "S = 1'b1", "S == 1'b1 &&", "S == 1'b1 && S == 1'b0", "S == 1'b1 || A == 1'b0", "!S == 1'b1"] {
            assert!(parse_sdf_cond(text).is_err(), "{text}");
        }
    }

    #[test]
    fn precedence_and_forms() {
        let on = |text: &str, pairs: &[(&str, bool)]| parse_condition(text).unwrap().evaluate(&levels(pairs)).unwrap();
        let all = [("A", true), ("B", false), ("C", true)];
        assert!(on("A|B&!C", &all));
        assert!(!on("(A|B)&!C", &all));
        assert!(on("A B' C", &all));
        assert!(!on("A^C", &all));
        assert!(on("A*C+0", &all));
        assert!(!on("!(A&C)", &all));
        assert!(on("A&1", &all));
    }

    #[test]
    fn garbled_expressions_fail() {
        for text in ["", "A&", "(A&B", "A&B)", "A&&B", "A$B", "&A", "A|()"] {
            assert!(parse_condition(text).is_err(), "{text}");
        }
    }

    #[test]
    fn true_states_list_each_allowed_assignment() {
        let pins = vec!["A1".to_string(), "S".to_string()];
        let condition = parse_condition("A1&!S").unwrap();
        assert_eq!(condition.true_states(&pins).unwrap(), vec![levels(&[("A1", true), ("S", false)])]);
        assert_eq!(parse_condition("!S").unwrap().true_states(&pins).unwrap().len(), 2);
        assert!(parse_condition("S&!S").unwrap().true_states(&pins).unwrap().is_empty());
        assert!(parse_condition("A0&!S").unwrap().true_states(&pins).is_err());
    }
}
