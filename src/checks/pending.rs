use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

// kinds of signoff arcs items that are no accuracy gate
const ROUGH_KINDS: [&str; 8] = ["leakage", "energy", "capacitance", "setup", "hold", "recovery", "removal", "pulse"];

// the project's own accuracy checks, as an item under scaledlib:checks would name them
const OWN_CHECKS: [&str; 8] = [
    "path",
    "timed-path",
    "fixed-points",
    "off-grid",
    "midpoints",
    "median",
    "reference",
    "aged-reference",
];

// a key holding any of these excuses an accuracy check, whatever its name and check
const ALWAYS: [&str; 5] = ["fixed-points", "off-grid", "midpoints", "timed-path", "median"];

/// The keys of the open-items list that would excuse an accuracy check. A line that is not blank
/// and not a key followed by a reason is an error.
pub fn accuracy_rows(text: &str) -> Result<Vec<String>> {
    let mut found = Vec::new();
    for (index, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let mut words = line.split_whitespace();
        let (Some(key), Some(_)) = (words.next(), words.next()) else {
            bail!("line {} of the open items is not a key and a reason: '{}'", index + 1, line.trim());
        };
        let reason = line.trim_start()[key.len()..].trim();
        let mut parts = key.splitn(3, ':');
        let (Some(name), Some(check), item) = (parts.next(), parts.next(), parts.next()) else {
            bail!("line {}: '{key}' is not NAME:CHECK or NAME:CHECK:ITEM", index + 1);
        };
        if name.is_empty() || check.is_empty() || item.is_some_and(str::is_empty) {
            bail!("line {}: '{key}' has an empty part", index + 1);
        }
        if excuses_accuracy(name, check, item) && !(check == "arcs" && tool_stand_in(item, reason)) {
            found.push(key.to_string());
        }
    }
    Ok(found)
}

pub fn check_pending(path: &Path) -> Result<()> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the open items {}", path.display()))?;
    let rows = accuracy_rows(&text).with_context(|| format!("in {}", path.display()))?;
    if !rows.is_empty() {
        bail!(
            "{} holds {} rows that excuse an accuracy check: {}",
            path.display(),
            rows.len(),
            rows.join(", ")
        );
    }
    Ok(())
}

fn excuses_accuracy(name: &str, check: &str, item: Option<&str>) -> bool {
    let key_text = format!("{name}:{check}:{}", item.unwrap_or(""));
    if ALWAYS.iter().any(|word| key_text.contains(word)) || check.starts_with("reference") {
        return true;
    }

    // a row without an item, or with a bare *, covers every item of its check
    let every = item.is_none_or(|item| item == "*");
    let project = glob(name, "scaledlib");
    match check {
        "arcs" => {
            let item = item.unwrap_or("*");
            if every || item.contains("/delay/") || item.contains("/slew/") {
                return true;
            }

            // a row that signoff reads must fix its item to a kind that is no accuracy gate
            name != "scaledlib" && !fixes_rough_kind(item)
        }
        "checks" if project => every || OWN_CHECKS.iter().any(|own| glob(item.unwrap_or("*"), own)) || names_own(item),
        "miss" if project => names_own(item),
        _ => false,
    }
}

/// A row that says signoff itself is wrong may stand on an arcs item only for one named cell
/// and corner, and only where it names the own check that stands in.
fn tool_stand_in(item: Option<&str>, reason: &str) -> bool {
    let Some(item) = item else { return false };
    let mut segments = item.split('/');
    let (Some(cell), Some(corner)) = (segments.next(), segments.next()) else { return false };
    reason.starts_with("tool:")
        && reason.contains("stand-in: scaledlib check ")
        && !cell.contains('*')
        && !corner.contains('*')
}

fn names_own(item: Option<&str>) -> bool {
    item.is_some_and(|item| item.contains("path") || item.contains("reference"))
}

fn fixes_rough_kind(item: &str) -> bool {
    let segments: Vec<&str> = item.split('/').collect();
    segments.iter().any(|segment| ROUGH_KINDS.contains(segment))
        && !segments.iter().any(|segment| segment.contains("delay") || segment.contains("slew"))
}

/// Matches as signoff does, with * the only special character.
fn glob(pattern: &str, name: &str) -> bool {
    let parts: Vec<&str> = pattern.split('*').collect();
    let [first, middle @ .., last] = parts.as_slice() else {
        return pattern == name;
    };
    if parts.len() == 1 {
        return pattern == name;
    }
    let Some(mut rest) = name.strip_prefix(first) else {
        return false;
    };
    for part in middle {
        match rest.find(part) {
            Some(at) => rest = &rest[at + part.len()..],
            None => return false,
        }
    }
    rest.len() >= last.len() && rest.ends_with(last)
}

#[derive(clap::Args, Debug)]
pub struct Args {
    /// list of open items
    #[arg(default_value = "signoff/pending")]
    pub file: PathBuf,
}

pub fn run(args: Args) -> Result<()> {
    check_pending(&args.file)?;
    println!("{}: no accuracy check stands on the list", args.file.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn tool_rows_need_a_named_part_and_a_stand_in() {
        let allowed = "fresh:arcs:cell_a/tt/delay/*   tool: the tool is wrong here; stand-in: scaledlib check fixed-points\n";
        assert!(accuracy_rows(allowed).unwrap().is_empty());
        let no_stand_in = "fresh:arcs:cell_a/tt/delay/*   tool: the tool is wrong here\n";
        assert_eq!(accuracy_rows(no_stand_in).unwrap().len(), 1);
        let not_tool = "fresh:arcs:cell_a/tt/delay/*   the model misses; stand-in: scaledlib check fixed-points\n";
        assert_eq!(accuracy_rows(not_tool).unwrap().len(), 1);
        let every_cell = "fresh:arcs:*/tt/delay/*   tool: the tool is wrong here; stand-in: scaledlib check fixed-points\n";
        assert_eq!(accuracy_rows(every_cell).unwrap().len(), 1);
        let every_corner = "fresh:arcs:cell_a/*/delay/*   tool: the tool is wrong here; stand-in: scaledlib check fixed-points\n";
        assert_eq!(accuracy_rows(every_corner).unwrap().len(), 1);
        let reference = "fresh:reference:tt/plain   tool: the tool is wrong here; stand-in: scaledlib check fixed-points\n";
        assert_eq!(accuracy_rows(reference).unwrap().len(), 1);
    }

    #[test]
    fn glob_matches_like_signoff() {
        assert!(glob("*", "scaledlib"));
        assert!(glob("scaled*", "scaledlib"));
        assert!(glob("*lib", "scaledlib"));
        assert!(glob("p*h", "path"));
        assert!(!glob("p*x", "path"));
        assert!(!glob("fresh", "scaledlib"));
        assert!(glob("a*a", "aa"));
        assert!(!glob("ab*ba", "aba"));
    }
}
