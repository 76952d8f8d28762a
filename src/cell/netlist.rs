use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};

pub const NFET_MODEL: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET_MODEL: &str = "sky130_fd_pr__pfet_01v8";
pub const PFET_HVT_MODEL: &str = "sky130_fd_pr__pfet_01v8_hvt";

const KIT_SPICE: &str = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum MosKind {
    Nmos,
    Pmos,
}

impl MosKind {
    pub fn from_model(model: &str) -> Option<MosKind> {
        match model {
            NFET_MODEL => Some(MosKind::Nmos),
            PFET_MODEL | PFET_HVT_MODEL => Some(MosKind::Pmos),
            _ => None,
        }
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub model: String,
    pub kind: MosKind,
    pub w_um: f64,
    pub l_um: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

struct Line {
    number: usize,
    text: String,
}

/// Path of the kit's cell netlist under $PDK_ROOT.
pub fn kit_spice_path() -> Result<PathBuf> {
    let root = std::env::var_os("PDK_ROOT")
        .filter(|value| !value.is_empty())
        .ok_or_else(|| anyhow!("PDK_ROOT is not set, so the kit's cell netlist cannot be found"))?;
    Ok(Path::new(&root).join(KIT_SPICE))
}

pub fn read_kit_subckt(cell: &str) -> Result<Subckt> {
    read_subckt_file(&kit_spice_path()?, cell)
}

pub fn read_subckt_file(path: &Path, cell: &str) -> Result<Subckt> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    read_subckt(&text, cell).with_context(|| format!("in {}", path.display()))
}

pub fn read_subckt(spice_text: &str, cell: &str) -> Result<Subckt> {
    let lines = logical_lines(spice_text)?;
    let mut found: Option<Subckt> = None;
    let mut position = 0;

    while position < lines.len() {
        let line = &lines[position];
        position += 1;
        let mut tokens = line.text.split_whitespace();
        let keyword = tokens.next().unwrap_or_default().to_ascii_lowercase();
        if keyword != ".subckt" || tokens.next() != Some(cell) {
            continue;
        }
        if found.is_some() {
            bail!(
                "line {}: subcircuit {cell} is defined a second time",
                line.number
            );
        }

        let ports = read_ports(line)?;
        let mut devices: Vec<Device> = Vec::new();
        let mut closed = false;
        while position < lines.len() {
            let body_line = &lines[position];
            position += 1;
            let first = body_line.text.split_whitespace().next().unwrap_or_default();
            let lower = first.to_ascii_lowercase();
            if lower == ".ends" {
                closed = true;
                break;
            }
            if lower.starts_with('.') {
                bail!(
                    "line {}: {first} inside subcircuit {cell} is not supported: `{}`",
                    body_line.number,
                    body_line.text
                );
            }
            let device = read_device(body_line).with_context(|| format!("subcircuit {cell}"))?;
            if devices.iter().any(|other| other.name == device.name) {
                bail!(
                    "line {}: device {} of {cell} is defined a second time",
                    body_line.number,
                    device.name
                );
            }
            devices.push(device);
        }
        if !closed {
            bail!("line {}: subcircuit {cell} has no .ends", line.number);
        }
        if devices.is_empty() {
            bail!("line {}: subcircuit {cell} holds no devices", line.number);
        }
        found = Some(Subckt {
            name: cell.to_string(),
            ports,
            devices,
        });
    }

    found.ok_or_else(|| anyhow!("subcircuit {cell} is not in the netlist"))
}

fn logical_lines(text: &str) -> Result<Vec<Line>> {
    let mut lines: Vec<Line> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let previous = lines.last_mut().ok_or_else(|| {
                anyhow!(
                    "line {}: continuation with no line before it: `{raw}`",
                    index + 1
                )
            })?;
            previous.text.push(' ');
            previous.text.push_str(rest.trim());
            continue;
        }
        lines.push(Line {
            number: index + 1,
            text: trimmed.to_string(),
        });
    }
    Ok(lines)
}

fn read_ports(line: &Line) -> Result<Vec<String>> {
    let ports: Vec<String> = line
        .text
        .split_whitespace()
        .skip(2)
        .map(str::to_string)
        .collect();
    if ports.is_empty() {
        bail!(
            "line {}: subcircuit has no ports: `{}`",
            line.number,
            line.text
        );
    }
    let mut seen = BTreeSet::new();
    for port in &ports {
        if port.contains('=') {
            bail!(
                "line {}: subcircuit parameters are not supported ({port}): `{}`",
                line.number,
                line.text
            );
        }
        if !seen.insert(port.as_str()) {
            bail!(
                "line {}: port {port} is listed twice: `{}`",
                line.number,
                line.text
            );
        }
    }
    Ok(ports)
}

fn read_device(line: &Line) -> Result<Device> {
    let garbled = |what: &str| anyhow!("line {}: {what}: `{}`", line.number, line.text);
    let tokens: Vec<&str> = line.text.split_whitespace().collect();
    let name = tokens[0];
    if !matches!(name.chars().next(), Some('X' | 'x' | 'M' | 'm')) {
        return Err(garbled(&format!("element {name} is not a MOSFET")));
    }

    // positional fields first, then key=value parameters
    let split = tokens
        .iter()
        .position(|token| token.contains('='))
        .unwrap_or(tokens.len());
    let (positional, parameters) = tokens.split_at(split);
    if positional.len() < 3 {
        return Err(garbled(&format!("device {name} has too few fields")));
    }
    let model = positional[positional.len() - 1];
    let kind = MosKind::from_model(model).ok_or_else(|| {
        garbled(&format!(
            "model {model} of {name} is not one of {NFET_MODEL}, {PFET_MODEL}, {PFET_HVT_MODEL}"
        ))
    })?;
    let nets = &positional[1..positional.len() - 1];
    if nets.len() != 4 {
        return Err(garbled(&format!(
            "device {name} has {} nets where drain, gate, source and body are expected",
            nets.len()
        )));
    }

    let mut w_um = None;
    let mut l_um = None;
    for parameter in parameters {
        let (key, value) = parameter
            .split_once('=')
            .filter(|(key, value)| !key.is_empty() && !value.is_empty())
            .ok_or_else(|| garbled(&format!("parameter {parameter} of {name} is not key=value")))?;
        let number = parse_spice_number(value)
            .filter(|number| number.is_finite() && *number > 0.0)
            .ok_or_else(|| garbled(&format!("value {value} of {name} is not a positive number")))?;
        // the kit's models run with scale=1.0u, so the bare value is in micrometres
        let slot = match key.to_ascii_lowercase().as_str() {
            "w" => &mut w_um,
            "l" => &mut l_um,
            _ => {
                return Err(garbled(&format!(
                    "parameter {key} of {name} is not supported"
                )));
            }
        };
        if slot.replace(number).is_some() {
            return Err(garbled(&format!(
                "parameter {key} of {name} is given twice"
            )));
        }
    }
    let w_um = w_um.ok_or_else(|| garbled(&format!("device {name} has no w=")))?;
    let l_um = l_um.ok_or_else(|| garbled(&format!("device {name} has no l=")))?;

    Ok(Device {
        name: name.to_string(),
        drain: nets[0].to_string(),
        gate: nets[1].to_string(),
        source: nets[2].to_string(),
        body: nets[3].to_string(),
        model: model.to_string(),
        kind,
        w_um,
        l_um,
    })
}

/// A SPICE number with an optional scale suffix (`1e+06u`, `0.15`, `5meg`).
pub fn parse_spice_number(text: &str) -> Option<f64> {
    let bytes = text.as_bytes();
    let mut end = 0;
    if matches!(bytes.first(), Some(b'+' | b'-')) {
        end += 1;
    }
    let digits_start = end;
    while end < bytes.len() && (bytes[end].is_ascii_digit() || bytes[end] == b'.') {
        end += 1;
    }
    if !bytes[digits_start..end].iter().any(u8::is_ascii_digit) {
        return None;
    }
    if end < bytes.len() && matches!(bytes[end], b'e' | b'E') {
        let mut exponent_end = end + 1;
        if matches!(bytes.get(exponent_end), Some(b'+' | b'-')) {
            exponent_end += 1;
        }
        let exponent_digits = exponent_end;
        while exponent_end < bytes.len() && bytes[exponent_end].is_ascii_digit() {
            exponent_end += 1;
        }
        if exponent_end > exponent_digits {
            end = exponent_end;
        }
    }
    let mantissa: f64 = text[..end].parse().ok()?;
    let scale = match text[end..].to_ascii_lowercase().as_str() {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    };
    Some(mantissa * scale)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_with_suffixes() {
        assert!((parse_spice_number("650000u").unwrap() - 0.65).abs() < 1e-12);
        assert!((parse_spice_number("1e+06u").unwrap() - 1.0).abs() < 1e-12);
        assert!((parse_spice_number("150000u").unwrap() - 0.15).abs() < 1e-12);
        assert!((parse_spice_number("5meg").unwrap() - 5e6).abs() < 1e-6);
        assert!((parse_spice_number("2.5").unwrap() - 2.5).abs() < 1e-12);
        assert!((parse_spice_number("3M").unwrap() - 3e-3).abs() < 1e-15);
    }

    #[test]
    fn garbled_numbers() {
        for text in ["", "u", "1x", "1uu", "e5", ".", "1e+u", "1..2"] {
            assert_eq!(parse_spice_number(text), None, "{text}");
        }
    }
}
