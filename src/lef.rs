use anyhow::{Context, Result, bail};

/// Width by height of a macro in the kit's LEF, in square micrometres.
pub fn macro_area(lef_text: &str, cell: &str) -> Result<f64> {
    let start = lef_text
        .lines()
        .position(|line| line.split_whitespace().collect::<Vec<_>>() == ["MACRO", cell])
        .with_context(|| format!("{cell} is not in the LEF"))?;
    for line in lef_text.lines().skip(start + 1) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"END") && words.get(1) == Some(&cell) {
            break;
        }
        if words.first() == Some(&"SIZE") {
            if words.len() < 4 || words[2] != "BY" {
                bail!("{cell}: garbled SIZE line '{}'", line.trim());
            }
            let width: f64 = words[1].parse().with_context(|| format!("{cell}: bad width in '{}'", line.trim()))?;
            let height: f64 = words[3].trim_end_matches(';').parse().with_context(|| format!("{cell}: bad height in '{}'", line.trim()))?;
            return Ok(width * height);
        }
    }
    bail!("{cell} has no SIZE in the LEF")
}

pub fn kit_area(cell: &str) -> Result<f64> {
    let path = crate::config::pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    macro_area(&text, cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "MACRO cell_a\n  CLASS CORE ;\n  SIZE 2.760 BY 2.720 ;\nEND cell_a\nMACRO cell_b\n  SIZE 1.0 2.0 ;\nEND cell_b\nMACRO cell_c\nEND cell_c\n";

    #[test]
    fn area_is_width_by_height() {
        assert!((macro_area(LEF, "cell_a").unwrap() - 7.5072).abs() < 1e-9);
    }

    #[test]
    fn garbled_missing_and_absent_fail() {
        assert!(macro_area(LEF, "cell_b").is_err());
        assert!(macro_area(LEF, "cell_c").is_err());
        assert!(macro_area(LEF, "nokit_cell").is_err());
    }
}
