use anyhow::{Context, Result, bail};

#[derive(Debug, Clone, PartialEq)]
pub struct Value {
    pub text: String,
    pub quoted: bool,
}

impl Value {
    pub fn quoted(s: &str) -> Value {
        Value {
            text: s.to_string(),
            quoted: true,
        }
    }

    pub fn bare(s: &str) -> Value {
        Value {
            text: s.to_string(),
            quoted: false,
        }
    }

    pub fn number(&self) -> Option<f64> {
        self.text
            .trim()
            .parse::<f64>()
            .ok()
            .filter(|x| x.is_finite())
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Item {
    Simple { name: String, value: Value },
    Complex { name: String, values: Vec<Value> },
    Define(Vec<Value>),
    Group(Group),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<Value>,
    pub items: Vec<Item>,
}

impl Group {
    pub fn new(kind: &str, args: Vec<Value>) -> Group {
        Group {
            kind: kind.to_string(),
            args,
            items: Vec::new(),
        }
    }

    pub fn name(&self) -> Option<&str> {
        self.args.first().map(|v| v.text.as_str())
    }

    // for messages, e.g. cell ("sky130_fd_sc_hd__einvn_1")
    pub fn label(&self) -> String {
        let args: Vec<String> = self.args.iter().map(|v| format!("{:?}", v.text)).collect();
        format!("{} ({})", self.kind, args.join(", "))
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(g) if g.kind == kind => Some(g),
            _ => None,
        })
    }

    pub fn group(&self, kind: &str, arg: &str) -> Option<&Group> {
        self.items.iter().find_map(|item| match item {
            Item::Group(g) if g.kind == kind && g.name() == Some(arg) => Some(g),
            _ => None,
        })
    }

    pub fn group_mut(&mut self, kind: &str, arg: &str) -> Option<&mut Group> {
        self.items.iter_mut().find_map(|item| match item {
            Item::Group(g) if g.kind == kind && g.name() == Some(arg) => Some(g),
            _ => None,
        })
    }

    pub fn attr(&self, name: &str) -> Option<&Value> {
        self.items.iter().find_map(|item| match item {
            Item::Simple { name: n, value } if n == name => Some(value),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&[Value]> {
        self.items.iter().find_map(|item| match item {
            Item::Complex { name: n, values } if n == name => Some(values.as_slice()),
            _ => None,
        })
    }

    pub fn number(&self, name: &str) -> Result<f64> {
        let value = self
            .attr(name)
            .with_context(|| format!("{} has no {name} attribute", self.label()))?;
        match value.number() {
            Some(x) => Ok(x),
            None => bail!(
                "{} has {name} {:?}, which is not a number",
                self.label(),
                value.text
            ),
        }
    }

    pub fn set_attr(&mut self, name: &str, value: Value) {
        for item in &mut self.items {
            if let Item::Simple { name: n, value: v } = item
                && n == name
            {
                *v = value;
                return;
            }
        }
        self.items.push(Item::Simple {
            name: name.to_string(),
            value,
        });
    }

    pub fn push_group(&mut self, g: Group) {
        self.items.push(Item::Group(g));
    }

    pub fn push_complex(&mut self, name: &str, values: Vec<Value>) {
        self.items.push(Item::Complex {
            name: name.to_string(),
            values,
        });
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn number_reads_plain_and_rejects_units_and_nan() {
        assert_eq!(Value::bare("1.0000000000").number(), Some(1.0));
        assert_eq!(Value::bare("-1e-3").number(), Some(-1e-3));
        assert_eq!(Value::quoted("25.000000000").number(), Some(25.0));
        assert_eq!(Value::bare("1ns").number(), None);
        assert_eq!(Value::bare("NaN").number(), None);
        assert_eq!(Value::bare("inf").number(), None);
        assert_eq!(Value::bare("").number(), None);
    }

    #[test]
    fn lookups_take_the_first_match() {
        let mut cell = Group::new("cell", vec![Value::quoted("x")]);
        cell.set_attr("area", Value::bare("1.5"));
        cell.set_attr("area", Value::bare("2.5"));
        cell.push_complex("index_1", vec![Value::quoted("1, 2")]);
        cell.push_complex("index_1", vec![Value::quoted("3")]);
        cell.push_group(Group::new("pin", vec![Value::quoted("A")]));
        cell.push_group(Group::new("pin", vec![Value::quoted("Z")]));
        assert_eq!(cell.items.len(), 5);
        assert_eq!(cell.attr("area"), Some(&Value::bare("2.5")));
        assert_eq!(cell.number("area").unwrap(), 2.5);
        assert_eq!(cell.complex("index_1").unwrap()[0].text, "1, 2");
        assert_eq!(cell.groups("pin").count(), 2);
        assert_eq!(cell.group("pin", "Z").unwrap().name(), Some("Z"));
        assert!(cell.group("pin", "B").is_none());
        assert!(cell.attr("direction").is_none());
    }

    #[test]
    fn number_errors_name_the_attribute() {
        let mut cell = Group::new("cell", vec![Value::quoted("x")]);
        let missing = cell.number("area").unwrap_err().to_string();
        assert!(
            missing.contains("area") && missing.contains("\"x\""),
            "{missing}"
        );
        cell.set_attr("area", Value::bare("6.2.5"));
        let garbled = cell.number("area").unwrap_err().to_string();
        assert!(garbled.contains("6.2.5"), "{garbled}");
    }
}
