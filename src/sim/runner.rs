use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};
use std::process::Command;

/// Every run folder's .spiceinit, which the deck hash covers too.
pub const SPICEINIT: &str = "set num_threads=1\n";

/// A finished ngspice batch run: its folder and the text it printed.
pub struct RunLog {
    pub dir: PathBuf,
    pub deck: PathBuf,
    pub text: String,
}

/// Writes the deck into its own folder with a one-thread .spiceinit and runs ngspice in batch mode.
pub fn run_deck(dir: &Path, name: &str, deck_text: &str) -> Result<RunLog> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot make run folder {}", dir.display()))?;
    std::fs::write(dir.join(".spiceinit"), SPICEINIT)?;
    let deck = dir.join(format!("{name}.sp"));
    let log = dir.join(format!("{name}.log"));
    std::fs::write(&deck, deck_text)?;

    let output = Command::new("ngspice")
        .arg("-b")
        .arg(format!("{name}.sp"))
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("ngspice could not be started (is it on PATH?)")?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(&log, &text)?;

    let run = RunLog { dir: dir.to_path_buf(), deck, text };
    if !output.status.success() {
        bail!("ngspice exited with {} on {}\n{}", output.status, run.deck.display(), run.tail(20));
    }
    run.check()?;
    Ok(run)
}

/// The ngspice that a run will start, looked up on the PATH before the first deck is written.
pub fn find_ngspice() -> Result<PathBuf> {
    use std::os::unix::fs::PermissionsExt;
    let path = std::env::var_os("PATH").unwrap_or_default();
    std::env::split_paths(&path)
        .map(|dir| dir.join("ngspice"))
        .find(|candidate| candidate.metadata().is_ok_and(|meta| meta.is_file() && meta.permissions().mode() & 0o111 != 0))
        .with_context(|| format!("ngspice is not on the PATH ({})", path.to_string_lossy()))
}

fn is_error_line(line: &str) -> bool {
    let lower = line.trim_start().to_ascii_lowercase();
    lower.starts_with("error")
        || lower.contains("fatal")
        || lower.contains("failed")
        || lower.contains("timestep too small")
        || lower.contains("singular matrix")
        || lower.contains("no such vector")
        || lower.contains("out of interval")
}

impl RunLog {
    /// Fails on an error line or a redefined subcircuit anywhere in the log.
    pub fn check(&self) -> Result<()> {
        if let Some(line) = self.text.lines().find(|line| is_error_line(line)) {
            bail!("ngspice reported '{}' on {}\n{}", line.trim(), self.deck.display(), self.tail(20));
        }
        // ngspice 45 keeps the first of two subcircuits of one name and goes on after a warning,
        // so a deck meant to hold a fresh and an aged copy would simulate the fresh one twice
        if let Some(line) = self.text.lines().find(|line| line.to_ascii_lowercase().contains("redefinition")) {
            bail!(
                "ngspice reported '{}' on {}, and ngspice simulates only the first of two definitions of one name\n{}",
                line.trim(),
                self.deck.display(),
                self.tail(20)
            );
        }
        Ok(())
    }

    pub fn tail(&self, lines: usize) -> String {
        let all: Vec<&str> = self.text.lines().collect();
        let start = all.len().saturating_sub(lines);
        all[start..].join("\n")
    }

    /// The `.measure` results printed before each `point` marker, in order.
    pub fn points(&self, measures: &[&str]) -> Result<Vec<(String, Vec<f64>)>> {
        let mut points = Vec::new();
        let mut current: Vec<Option<f64>> = vec![None; measures.len()];
        for line in self.text.lines() {
            let trimmed = line.trim();
            if let Some(rest) = trimmed.strip_prefix("point ") {
                let mut values = Vec::with_capacity(measures.len());
                for (name, value) in measures.iter().zip(&current) {
                    match value {
                        Some(v) => values.push(*v),
                        None => bail!("measure {name} missing before 'point {rest}' in {}\n{}", self.deck.display(), self.tail(20)),
                    }
                }
                points.push((rest.to_string(), values));
                current = vec![None; measures.len()];
                continue;
            }
            if let Some((name, value)) = measure_line(trimmed) {
                if let Some(k) = measures.iter().position(|m| m.eq_ignore_ascii_case(name)) {
                    if current[k].is_some() {
                        bail!("measure {name} printed twice before one point in {}", self.deck.display());
                    }
                    current[k] = Some(value);
                }
            }
        }
        Ok(points)
    }
}

/// `name = 1.23e-10 targ= ...` as printed by ngspice after a transient.
pub fn measure_line(line: &str) -> Option<(&str, f64)> {
    let (name, rest) = line.split_once('=')?;
    let name = name.trim();
    if name.is_empty() || name.contains(char::is_whitespace) {
        return None;
    }
    let number = rest.split_whitespace().next()?;
    number.parse::<f64>().ok().map(|v| (name, v))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn log(text: &str) -> RunLog {
        RunLog { dir: PathBuf::from("."), deck: PathBuf::from("x.sp"), text: text.to_string() }
    }

    #[test]
    fn points_in_order() {
        let run = log("tdel = 1.0e-11 targ= 2\ntslew = 3e-11 targ=4\npoint a rise\ntdel = 2e-11\ntslew = 4e-11\npoint b fall\n");
        let points = run.points(&["tdel", "tslew"]).unwrap();
        assert_eq!(points.len(), 2);
        assert_eq!(points[0].0, "a rise");
        assert_eq!(points[1].1, vec![2e-11, 4e-11]);
    }

    #[test]
    fn missing_measure_fails() {
        let run = log("tdel = 1.0e-11\npoint a rise\n");
        assert!(run.points(&["tdel", "tslew"]).is_err());
    }

    #[test]
    fn repeated_measure_fails() {
        let run = log("tdel = 1.0e-11\ntdel = 1.0e-11\ntslew = 1e-11\npoint a rise\n");
        assert!(run.points(&["tdel", "tslew"]).is_err());
    }

    #[test]
    fn redefined_subcircuit_fails() {
        let warning = "Warning: redefinition of .subckt sky130_fd_sc_hd__einvn_1, ignored";
        let error = format!("{:#}", log(&format!("{warning}\ntdel = 1e-11\npoint a rise\n")).check().unwrap_err());
        assert!(error.contains(warning), "{error}");
        assert!(log("Warning: REDEFINITION of .subckt x\n").check().is_err());
        assert!(log("tdel = 1e-11\npoint a rise\n").check().is_ok());
    }

    #[test]
    fn garbled_value_is_not_a_measure() {
        assert!(measure_line("tdel = failed").is_none());
        assert_eq!(measure_line("tdel =  1.5e-10 targ= 1").unwrap().1, 1.5e-10);
    }
}
