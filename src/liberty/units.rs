use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use super::model::Group;

/// library units in SI units
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Units {
    pub time_s: f64,
    pub voltage_v: f64,
    pub current_a: f64,
    pub resistance_ohm: f64,
    pub leakage_power_w: f64,
    pub capacitance_f: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Conventions {
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
    pub operating_conditions: String,
}

fn prefix_scale(prefix: &str) -> Option<f64> {
    Some(match prefix {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" => 1e3,
        "M" => 1e6,
        _ => return None,
    })
}

// multiplier, prefix and base, e.g. 1ns or 1kohm
fn scaled_unit(attribute: &str, text: &str, base: &str) -> Result<f64> {
    let garbled = || format!("{attribute} {text:?} is not a multiple of a prefixed {base}");
    let trimmed = text.trim();
    let split = trimmed
        .find(|c: char| c.is_ascii_alphabetic())
        .with_context(garbled)?;
    let (number, unit) = trimmed.split_at(split);
    let multiplier: f64 = number
        .trim()
        .parse()
        .ok()
        .filter(|m: &f64| m.is_finite() && *m > 0.0)
        .with_context(garbled)?;
    if unit.len() < base.len() || !unit[unit.len() - base.len()..].eq_ignore_ascii_case(base) {
        bail!(garbled());
    }
    let scale = prefix_scale(&unit[..unit.len() - base.len()]).with_context(garbled)?;
    Ok(multiplier * scale)
}

fn unit_attribute(lib: &Group, attribute: &str, base: &str) -> Result<f64> {
    let value = lib
        .attr(attribute)
        .with_context(|| format!("{} has no {attribute} attribute", lib.label()))?;
    scaled_unit(attribute, &value.text, base)
}

pub fn units(lib: &Group) -> Result<Units> {
    let capacitance_f = {
        let values = lib
            .complex("capacitive_load_unit")
            .with_context(|| format!("{} has no capacitive_load_unit attribute", lib.label()))?;
        let [multiplier, unit] = values else {
            bail!(
                "capacitive_load_unit of {} has {} values, not a number and a unit",
                lib.label(),
                values.len()
            );
        };
        let number = multiplier.number().filter(|m| *m > 0.0).with_context(|| {
            format!(
                "capacitive_load_unit multiplier {:?} is not a positive number",
                multiplier.text
            )
        })?;
        number * scaled_unit("capacitive_load_unit", &format!("1{}", unit.text), "f")?
    };
    Ok(Units {
        time_s: unit_attribute(lib, "time_unit", "s")?,
        voltage_v: unit_attribute(lib, "voltage_unit", "V")?,
        current_a: unit_attribute(lib, "current_unit", "A")?,
        resistance_ohm: unit_attribute(lib, "pulling_resistance_unit", "ohm")?,
        leakage_power_w: unit_attribute(lib, "leakage_power_unit", "W")?,
        capacitance_f,
    })
}

pub fn conventions(lib: &Group) -> Result<Conventions> {
    let slew_derate_from_library = lib.number("slew_derate_from_library")?;
    if slew_derate_from_library != 1.0 {
        bail!(
            "{} has slew_derate_from_library {slew_derate_from_library}, and only 1.0 is supported",
            lib.label()
        );
    }
    let operating_conditions = lib
        .attr("default_operating_conditions")
        .with_context(|| {
            format!(
                "{} has no default_operating_conditions attribute",
                lib.label()
            )
        })?
        .text
        .clone();
    if lib
        .group("operating_conditions", &operating_conditions)
        .is_none()
    {
        bail!(
            "{} has no operating_conditions group {operating_conditions:?}",
            lib.label()
        );
    }
    Ok(Conventions {
        input_threshold_pct_rise: lib.number("input_threshold_pct_rise")?,
        input_threshold_pct_fall: lib.number("input_threshold_pct_fall")?,
        output_threshold_pct_rise: lib.number("output_threshold_pct_rise")?,
        output_threshold_pct_fall: lib.number("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: lib.number("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: lib.number("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: lib.number("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: lib.number("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library,
        nom_voltage: lib.number("nom_voltage")?,
        nom_temperature: lib.number("nom_temperature")?,
        nom_process: lib.number("nom_process")?,
        operating_conditions,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unit_strings() {
        assert_eq!(scaled_unit("time_unit", "1ns", "s").unwrap(), 1e-9);
        assert_eq!(scaled_unit("time_unit", "10ps", "s").unwrap(), 10.0 * 1e-12);
        assert_eq!(scaled_unit("time_unit", "1s", "s").unwrap(), 1.0);
        assert_eq!(scaled_unit("voltage_unit", "1V", "V").unwrap(), 1.0);
        assert_eq!(scaled_unit("voltage_unit", "1mV", "V").unwrap(), 1e-3);
        assert_eq!(scaled_unit("current_unit", "1uA", "A").unwrap(), 1e-6);
        assert_eq!(
            scaled_unit("pulling_resistance_unit", "1kohm", "ohm").unwrap(),
            1e3
        );
        assert_eq!(
            scaled_unit("pulling_resistance_unit", "1Mohm", "ohm").unwrap(),
            1e6
        );
        assert_eq!(scaled_unit("leakage_power_unit", "1nW", "W").unwrap(), 1e-9);
        assert_eq!(
            scaled_unit("capacitive_load_unit", "1ff", "f").unwrap(),
            1e-15
        );
        assert_eq!(
            scaled_unit("capacitive_load_unit", "1pF", "f").unwrap(),
            1e-12
        );
    }

    #[test]
    fn garbled_unit_strings_fail() {
        for (text, base) in [
            ("ns", "s"),
            ("1", "s"),
            ("1nV", "s"),
            ("1xs", "s"),
            ("0ns", "s"),
            ("-1ns", "s"),
            ("1.2.3ns", "s"),
            ("1ohm", "W"),
        ] {
            let e = scaled_unit("time_unit", text, base)
                .unwrap_err()
                .to_string();
            assert!(e.contains("time_unit") && e.contains(text), "{text}: {e}");
        }
    }
}
