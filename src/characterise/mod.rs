pub mod capacitance;
pub mod grid;
pub mod library;
pub mod sweep;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

use crate::cell::{CellModel, read_subckt};
use crate::config::{self, Corner};
use capacitance::PinCapacitance;
use sweep::SweepResult;

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct CellResult {
    pub cell: String,
    pub corner: String,
    pub generator: String,
    pub ngspice: String,
    pub run: String,
    pub function: String,
    pub three_state: Option<String>,
    pub inputs: Vec<String>,
    pub output: String,
    pub sweeps: Vec<SweepResult>,
    pub capacitance: Vec<PinCapacitance>,
}

/// Writes the kit's subcircuit of a cell, unchanged, where the decks of a run can include it.
pub fn write_kit_subckt(cell: &str, dir: &Path) -> Result<PathBuf> {
    let spice = config::kit_spice()?;
    let text = std::fs::read_to_string(&spice).with_context(|| format!("cannot read {}", spice.display()))?;
    let start = text
        .find(&format!(".subckt {cell} "))
        .with_context(|| format!("{cell} is not in {}", spice.display()))?;
    let end = text[start..].find(".ends").with_context(|| format!("{cell} has no .ends"))? + start;
    let line_end = text[end..].find('\n').map(|k| end + k).unwrap_or(text.len());
    std::fs::create_dir_all(dir)?;
    let path = dir.join(format!("{cell}.sp"));
    std::fs::write(&path, format!("{}\n", &text[start..line_end]))?;
    Ok(path)
}

pub struct Job<'a> {
    pub model: &'a CellModel,
    pub sweep: Option<sweep::Sweep>,
    pub pin: Option<(String, Vec<Vec<(String, bool)>>)>,
}

/// Characterises cells at one corner, each sweep in its own folder, `jobs` ngspice runs at once.
pub fn characterise_corner(corner: &Corner, cells: &[String], build: &Path, run_name: &str, jobs: usize) -> Result<Vec<Result<CellResult>>> {
    let kit_path = corner.kit_liberty()?;
    let kit = crate::liberty::parse_file(&kit_path)?;
    let conventions = crate::liberty::conventions(&kit)?;
    let runs = build.join("runs").join(&corner.name);
    let netlists = runs.join("netlist");

    let mut models = Vec::new();
    for cell in cells {
        let file = write_kit_subckt(cell, &netlists)?;
        let text = std::fs::read_to_string(&file)?;
        let model = CellModel::from_subckt(read_subckt(&text, cell)?)?;
        models.push((model, file));
    }

    let mut work = Vec::new();
    for (k, (model, _)) in models.iter().enumerate() {
        for sweep in sweep::plan(model, &kit)? {
            work.push((k, Some(sweep), None));
        }
        for pin in capacitance::measured_pins(model)? {
            work.push((k, None, Some(pin)));
        }
    }

    let progress = indicatif::ProgressBar::new(work.len() as u64);
    progress.set_style(
        indicatif::ProgressStyle::with_template("{prefix} [{bar:30}] {pos}/{len} sweeps {elapsed}").unwrap().progress_chars("=> "),
    );
    progress.set_prefix(corner.name.clone());
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs.max(1)).build()?;
    enum Done {
        Sweep(SweepResult),
        Pin(PinCapacitance),
    }
    let outcomes: Vec<(usize, Result<Done>)> = pool.install(|| {
        work.par_iter()
            .map(|(k, sweep, pin)| {
                let (model, file) = &models[*k];
                let dir = runs.join(&model.subckt.name);
                let outcome = if let Some(sweep) = sweep {
                    let arc = &model.arcs[sweep.arc_index];
                    sweep::run_sweep(sweep, arc, corner, &conventions, file, &model.subckt.ports, &dir).map(Done::Sweep)
                } else {
                    let (pin, states) = pin.as_ref().unwrap();
                    capacitance::measure_pin(model, pin, states, corner, file, &dir).map(Done::Pin)
                };
                progress.inc(1);
                if let Err(error) = &outcome {
                    progress.println(format!("{}: {error:#}", model.subckt.name));
                }
                (*k, outcome)
            })
            .collect()
    });
    progress.finish();

    let ngspice = crate::sim::deck::ngspice_version()?;
    let mut results: Vec<Result<CellResult>> = models
        .iter()
        .map(|(model, _)| {
            Ok(CellResult {
                cell: model.subckt.name.clone(),
                corner: corner.name.clone(),
                generator: format!("scaledlib {}", env!("CARGO_PKG_VERSION")),
                ngspice: ngspice.clone(),
                run: run_name.to_string(),
                function: model.function.clone(),
                three_state: model.three_state.clone(),
                inputs: model.inputs.clone(),
                output: model.output.clone(),
                sweeps: Vec::new(),
                capacitance: Vec::new(),
            })
        })
        .collect();
    for (k, outcome) in outcomes {
        match outcome {
            Ok(Done::Sweep(r)) => {
                if let Ok(cell) = &mut results[k] {
                    cell.sweeps.push(r);
                }
            }
            Ok(Done::Pin(r)) => {
                if let Ok(cell) = &mut results[k] {
                    cell.capacitance.push(r);
                }
            }
            Err(error) => {
                if results[k].is_ok() {
                    results[k] = Err(error.context(format!("{} at {} failed", models[k].0.subckt.name, corner.name)));
                }
            }
        }
    }
    for result in results.iter_mut().flatten() {
        result.sweeps.sort_by_key(|s| (s.related_pin.clone(), s.timing_type.clone(), s.timing_sense.clone(), !s.output_rises));
        result.capacitance.sort_by_key(|c| c.pin.clone());
    }
    Ok(results)
}

pub fn results_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("results").join(corner).join(format!("{cell}.json"))
}

pub fn save(result: &CellResult, build: &Path) -> Result<PathBuf> {
    let path = results_path(build, &result.corner, &result.cell);
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, serde_json::to_string_pretty(result)?)?;
    Ok(path)
}

pub fn load(build: &Path, corner: &str, cell: &str) -> Result<CellResult> {
    let path = results_path(build, corner, cell);
    let text = std::fs::read_to_string(&path).with_context(|| format!("no results for {cell} at {corner} ({})", path.display()))?;
    let result: CellResult = serde_json::from_str(&text).with_context(|| format!("garbled results {}", path.display()))?;
    if result.cell != cell || result.corner != corner {
        bail!("{} holds {} at {}", path.display(), result.cell, result.corner);
    }
    Ok(result)
}
