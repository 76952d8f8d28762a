use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

use anyhow::{Context, Result, bail};

use super::scan;
use crate::config::{Corner, kit_spice, model_library};
use crate::sim::runner::run_deck;

const SCRIPT: &str = include_str!("../../sta/path.tcl");
const NETLIST: &str = include_str!("../../tests/cases/paths/path.v");
const CONSTRAINTS: &str = include_str!("../../tests/cases/paths/path.sdc");
const CELLS: [&str; 2] = ["sky130_fd_sc_hd__einvn_1", "sky130_fd_sc_hd__nor3_1"];
const NETS: [&str; 3] = ["n1", "n2", "out"];
const BOUND_PCT: f64 = 10.0;

// each input edge gets this long to settle before the next one
const WINDOW_NS: f64 = 5.0;

pub struct PathRow {
    pub input_edge: String,
    pub sta_ns: f64,
    pub spice_ns: f64,
    pub error_pct: f64,
}

pub struct PathReport {
    pub corner: String,
    pub rows: Vec<PathRow>,
    pub worst_pct: f64,
    pub bound_pct: f64,
}

/// Arrival at the path output as OpenSTA reports it, in ns.
#[derive(Debug, PartialEq)]
pub struct Arrivals {
    pub rise_ns: f64,
    pub fall_ns: f64,
}

/// Input slew and output load of the path, as the constraints give them.
#[derive(Debug, PartialEq)]
pub struct Stimulus {
    pub slew_ns: f64,
    pub load_pf: f64,
}

/// Times the path at a corner. An aged corner simulates the aged subcircuits in
/// `netlists`/CELL.sp, and a fresh one the kit's.
pub fn timed_path(corner: &Corner, lib: &Path, netlists: Option<&Path>, run_dir: &Path) -> Result<PathReport> {
    let cells = match (corner.is_aged(), netlists) {
        (true, Some(dir)) => aged_cells(dir)?,
        (true, None) => bail!("corner {} is aged, and no folder of aged subcircuits is given", corner.name),
        (false, None) => kit_cells()?,
        (false, Some(dir)) => bail!("corner {} is fresh, and takes the kit's subcircuits, not those in {}", corner.name, dir.display()),
    };
    let text = std::fs::read_to_string(lib).with_context(|| format!("cannot read Liberty {}", lib.display()))?;
    let text = scan::strip_comments(&text)?;
    let library = scan::library(&text).with_context(|| format!("in {}", lib.display()))?;
    scan::check_corner(&scan::level(library.body)?, corner).with_context(|| format!("in {}", lib.display()))?;

    let stimulus = parse_constraints(CONSTRAINTS)?;
    let sta = run_sta(lib, &run_dir.join("sta"))?;
    let spice = run_spice(corner, &cells, &stimulus, &run_dir.join("spice"))?;

    let rows = [("rise", sta.rise_ns, spice.rise_ns), ("fall", sta.fall_ns, spice.fall_ns)]
        .into_iter()
        .map(|(edge, sta_ns, spice_ns)| PathRow {
            input_edge: edge.to_string(),
            sta_ns,
            spice_ns,
            error_pct: (sta_ns - spice_ns).abs() / spice_ns * 100.0,
        })
        .collect();
    Ok(judge_path(rows, &corner.name))
}

pub fn judge_path(rows: Vec<PathRow>, corner: &str) -> PathReport {
    let worst_pct = scan::worst(rows.iter().map(|row| row.error_pct));
    PathReport {
        corner: corner.to_string(),
        rows,
        worst_pct,
        bound_pct: BOUND_PCT,
    }
}

impl PathReport {
    pub fn passed(&self) -> bool {
        !self.rows.is_empty() && self.worst_pct <= self.bound_pct
    }

    pub fn table(&self) -> String {
        let mut out = String::from("| corner | input edge | OpenSTA (ns) | ngspice (ns) | error (%) |\n|---|---|---|---|---|\n");
        for row in &self.rows {
            let _ = writeln!(
                out,
                "| {} | {} | {:.4} | {:.4} | {:.2} |",
                self.corner, row.input_edge, row.sta_ns, row.spice_ns, row.error_pct
            );
        }
        let verdict = if self.passed() { "pass" } else { "fail" };
        let _ = writeln!(
            out,
            "\nWorst error {:.2}% against a bound of {}% ({verdict}).",
            self.worst_pct, self.bound_pct
        );
        out
    }
}

pub fn parse_constraints(text: &str) -> Result<Stimulus> {
    let mut slew = Vec::new();
    let mut load = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["set_input_transition", value, "[get_ports", "in]"] => slew.push(scan::number(value, "the input transition")?),
            ["set_load", value, "[get_ports", "out]"] => load.push(scan::number(value, "the output load")?),
            _ => {}
        }
    }
    match (slew.as_slice(), load.as_slice()) {
        ([slew_ns], [load_pf]) if *slew_ns > 0.0 && *load_pf >= 0.0 => Ok(Stimulus {
            slew_ns: *slew_ns,
            load_pf: *load_pf,
        }),
        _ => bail!(
            "the path constraints must set one positive input transition on in and one load on out, and set {} and {}",
            slew.len(),
            load.len()
        ),
    }
}

fn run_sta(lib: &Path, dir: &Path) -> Result<Arrivals> {
    let lib = lib
        .canonicalize()
        .with_context(|| format!("cannot find Liberty {}", lib.display()))?;
    let lib = lib.to_str().context("the Liberty path is not valid UTF-8")?;
    if lib.contains(['{', '}', '\\']) {
        bail!("the Liberty path {lib} holds a brace or backslash, which the Tcl driver can't quote");
    }
    std::fs::create_dir_all(dir).with_context(|| format!("cannot make run folder {}", dir.display()))?;
    std::fs::write(dir.join("path.tcl"), SCRIPT)?;
    std::fs::write(dir.join("path.v"), NETLIST)?;
    std::fs::write(dir.join("path.sdc"), CONSTRAINTS)?;
    let driver = format!("set liberty {{{lib}}}\nset netlist path.v\nset constraints path.sdc\nsource path.tcl\n");
    std::fs::write(dir.join("run.tcl"), driver)?;

    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-threads", "1", "-exit", "run.tcl"])
        .current_dir(dir)
        .output()
        .context("OpenSTA could not be started (is sta on PATH?)")?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(dir.join("run.log"), &text)?;
    if !output.status.success() {
        bail!("OpenSTA exited with {} in {}\n{}", output.status, dir.display(), text.trim_end());
    }
    parse_arrivals(&text).with_context(|| format!("OpenSTA output in {}", dir.display()))
}

/// Reads the lines of sta/path.tcl. Every line must be one of them, so an OpenSTA warning fails too.
pub fn parse_arrivals(text: &str) -> Result<Arrivals> {
    let mut rise = Vec::new();
    let mut fall = Vec::new();
    let mut wires = Vec::new();
    for line in text.lines().map(str::trim).filter(|line| !line.is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["arrival", "rise", value] => rise.push(scan::number(value, "the rising arrival")?),
            ["arrival", "fall", value] => fall.push(scan::number(value, "the falling arrival")?),
            ["wire", net, value] if NETS.contains(net) => {
                let capacitance = scan::number(value, &format!("the wire capacitance of {net}"))?;
                if capacitance != 0.0 {
                    bail!("net {net} has {capacitance} pF of wire, and the path must have none");
                }
                wires.push(*net);
            }
            _ => bail!("unexpected line from OpenSTA: '{line}'"),
        }
    }

    for net in NETS {
        let count = wires.iter().filter(|wire| **wire == net).count();
        if count != 1 {
            bail!("OpenSTA gave the wire capacitance of {net} {count} times");
        }
    }
    match (rise.as_slice(), fall.as_slice()) {
        ([rise_ns], [fall_ns]) if *rise_ns > 0.0 && *fall_ns > 0.0 => Ok(Arrivals {
            rise_ns: *rise_ns,
            fall_ns: *fall_ns,
        }),
        _ => bail!(
            "OpenSTA must give one positive arrival for each input edge, and gave {} rising and {} falling",
            rise.len(),
            fall.len()
        ),
    }
}

fn kit_cells() -> Result<String> {
    let spice_path = kit_spice()?;
    let spice = std::fs::read_to_string(&spice_path).with_context(|| format!("cannot read {}", spice_path.display()))?;
    let mut cells = String::new();
    for cell in CELLS {
        cells.push_str(&scan::subcircuit(&spice, cell)?.text);
    }
    Ok(cells)
}

/// The aged subcircuits, each with the kit's ports.
fn aged_cells(dir: &Path) -> Result<String> {
    let spice_path = kit_spice()?;
    let spice = std::fs::read_to_string(&spice_path).with_context(|| format!("cannot read {}", spice_path.display()))?;
    let mut cells = String::new();
    for cell in CELLS {
        let path = dir.join(format!("{cell}.sp"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read aged subcircuit {}", path.display()))?;
        let aged = scan::subcircuit(&text, cell).with_context(|| format!("in {}", path.display()))?;
        let kit = scan::subcircuit(&spice, cell)?;
        if aged.ports != kit.ports {
            bail!("{} has ports {}, and the kit's {cell} has {}", path.display(), aged.ports.join(" "), kit.ports.join(" "));
        }
        cells.push_str(&aged.text);
    }
    Ok(cells)
}

/// The same path at transistor level, input 50% to output 50% for each input edge, in ns.
fn run_spice(corner: &Corner, cells: &str, stimulus: &Stimulus, dir: &Path) -> Result<Arrivals> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot make run folder {}", dir.display()))?;
    std::fs::write(dir.join("cells.sp"), cells)?;

    let deck = path_deck(corner, stimulus, &model_library()?)?;
    let run = run_deck(dir, "path", &deck)?;
    let points = run.points(&["rise_delay", "fall_delay", "out_low", "out_high"])?;
    let [(_, values)] = points.as_slice() else {
        bail!("expected one point in {}, found {}", run.deck.display(), points.len());
    };
    let [rise, fall, low, high] = values.as_slice() else {
        bail!("expected four measures in {}", run.deck.display());
    };

    // the output must reach its rail after each edge, so the crossings belong to the edges measured
    if *low > 0.1 * corner.vdd || *high < 0.9 * corner.vdd {
        bail!(
            "the path output reached {low} V and {high} V, not its rails, in {}",
            run.deck.display()
        );
    }
    if !(*rise > 0.0 && *fall > 0.0) {
        bail!("the path delays {rise} s and {fall} s are not positive in {}", run.deck.display());
    }
    Ok(Arrivals {
        rise_ns: rise * 1e9,
        fall_ns: fall * 1e9,
    })
}

fn path_deck(corner: &Corner, stimulus: &Stimulus, models: &Path) -> Result<String> {
    let vdd = corner.vdd;
    let half = vdd / 2.0;
    let ramp = stimulus.slew_ns / 0.6;
    let rise_start = 0.5;
    let fall_start = rise_start + ramp + WINDOW_NS;
    let stop = fall_start + ramp + WINDOW_NS;
    let models = models.to_str().context("the model library path is not valid UTF-8")?;

    let mut deck = String::new();
    writeln!(deck, "* timed path einvn_1, nor3_1, einvn_1 at {}", corner.name)?;
    writeln!(deck, ".lib \"{models}\" {}", corner.process)?;
    writeln!(deck, ".include \"cells.sp\"")?;
    writeln!(deck, ".temp {}", corner.temp)?;
    writeln!(deck)?;
    writeln!(deck, "vpwr vpwr 0 {vdd}")?;
    writeln!(
        deck,
        "vin in 0 pwl(0 0 {rise_start}n 0 {}n {vdd} {fall_start}n {vdd} {}n 0)",
        rise_start + ramp,
        fall_start + ramp
    )?;
    writeln!(deck, "xfirst in 0 0 0 vpwr vpwr n1 sky130_fd_sc_hd__einvn_1")?;
    writeln!(deck, "xmiddle n1 0 0 0 0 vpwr vpwr n2 sky130_fd_sc_hd__nor3_1")?;
    writeln!(deck, "xlast n2 0 0 0 vpwr vpwr out sky130_fd_sc_hd__einvn_1")?;
    writeln!(deck, "cload out 0 {}p", stimulus.load_pf)?;
    writeln!(deck)?;
    writeln!(
        deck,
        ".measure tran rise_delay trig v(in) val={half} rise=1 targ v(out) val={half} fall=1"
    )?;
    writeln!(
        deck,
        ".measure tran fall_delay trig v(in) val={half} fall=1 targ v(out) val={half} rise=1"
    )?;
    writeln!(deck, ".measure tran out_low find v(out) at={}n", fall_start)?;
    writeln!(deck, ".measure tran out_high find v(out) at={}n", stop - 0.1)?;
    writeln!(deck)?;
    writeln!(deck, ".control")?;
    writeln!(deck, "tran 1p {stop}n 0 1p")?;
    writeln!(deck, "echo point path")?;
    writeln!(deck, ".endc")?;
    writeln!(deck, ".end")?;
    Ok(deck)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn constraints_of_the_case() {
        let stimulus = parse_constraints(CONSTRAINTS).unwrap();
        assert_eq!(
            stimulus,
            Stimulus {
                slew_ns: 0.1,
                load_pf: 0.01
            }
        );
    }

    #[test]
    fn constraints_without_a_load_fail() {
        assert!(parse_constraints("set_input_transition 0.1 [get_ports in]\n").is_err());
        assert!(
            parse_constraints(
                "set_input_transition 0.1 [get_ports in]\nset_input_transition 0.2 [get_ports in]\nset_load 0.01 [get_ports out]\n"
            )
            .is_err()
        );
    }

    #[test]
    fn deck_ramp_is_full_swing_over_slew_by_0_6() {
        let corner = Corner {
            name: "tt_025C_1v80".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
            ageing: None,
        };
        let deck = path_deck(
            &corner,
            &Stimulus {
                slew_ns: 0.3,
                load_pf: 0.02,
            },
            Path::new("models.spice"),
        )
        .unwrap();
        assert!(deck.contains("pwl(0 0 0.5n 0 1n 1.8 "), "{deck}");
        assert!(deck.contains("cload out 0 0.02p"));
        assert!(deck.contains("val=0.9 rise=1 targ v(out) val=0.9 fall=1"));
    }
}
