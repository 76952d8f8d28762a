pub mod capacitance;
pub mod disable;
pub mod flow;
pub mod grid;
pub mod library;
pub mod sweep;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

use crate::ageing::{AgeingInput, AgeingRecord, write_aged_netlist};
use crate::cell::CellModel;
use crate::config::{self, Corner};
use crate::output::write_atomic;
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
    /// three_state_disable runs, one per output edge
    #[serde(default)]
    pub disable: Vec<disable::DisableResult>,
    /// stress and device shifts of an aged corner
    #[serde(default)]
    pub ageing: Option<AgeingRecord>,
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
    let path = dir.join(format!("{cell}.sp"));
    write_atomic(&path, format!("{}\n", &text[start..line_end]))?;
    Ok(path)
}

/// Characterises cells at one corner, each sweep in its own folder, `jobs` ngspice runs at once.
/// An aged corner simulates the aged subcircuits, written to BUILD/netlist/CORNER/ first.
pub fn characterise_corner(
    corner: &Corner,
    ageing: &AgeingInput,
    cells: &[String],
    build: &Path,
    run_name: &str,
    jobs: usize,
) -> Result<Vec<Result<CellResult>>> {
    let kit_path = corner.kit_liberty()?;
    let kit = crate::liberty::parse_file(&kit_path)?;
    let conventions = crate::liberty::conventions(&kit)?;
    let runs = runs_dir(build, &corner.name);
    let netlists = runs.join("netlist");

    let mut models = Vec::new();
    let mut records = Vec::new();
    for cell in cells {
        let file = write_kit_subckt(cell, &netlists)?;
        let text = std::fs::read_to_string(&file)?;
        let model = CellModel::from_subckt(crate::cell::read_kit_subckt(cell)?)?;
        if corner.is_aged() {
            let (record, aged) = write_aged_netlist(&model, &text, corner, ageing, &aged_netlist_dir(build, &corner.name))?;
            records.push(Some(record));
            models.push((model, aged));
        } else {
            records.push(None);
            models.push((model, file));
        }
    }

    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs.max(1)).build()?;
    let progress = |count: usize, what: &str| {
        let bar = indicatif::ProgressBar::new(count as u64);
        bar.set_style(
            indicatif::ProgressStyle::with_template("{prefix} [{bar:30}] {pos}/{len} {msg} {elapsed}").unwrap().progress_chars("=> "),
        );
        bar.set_prefix(corner.name.clone());
        bar.set_message(what.to_string());
        bar
    };

    // pin capacitance first, because a three-state output's own capacitance sets its load offset
    let mut pins = Vec::new();
    for (k, (model, _)) in models.iter().enumerate() {
        for pin in capacitance::measured_pins(model)? {
            pins.push((k, pin));
        }
    }
    let bar = progress(pins.len(), "capacitance runs");
    let pin_outcomes: Vec<(usize, Result<PinCapacitance>)> = pool.install(|| {
        pins.par_iter()
            .map(|(k, (pin, states))| {
                let (model, file) = &models[*k];
                let outcome = capacitance::measure_pin(model, pin, states, corner, file, &runs.join(&model.subckt.name));
                report_failure(&bar, &model.subckt.name, &outcome);
                (*k, outcome)
            })
            .collect()
    });
    bar.finish();

    let mut failed: Vec<Option<anyhow::Error>> = models.iter().map(|_| None).collect();
    let mut capacitances: Vec<Vec<PinCapacitance>> = models.iter().map(|_| Vec::new()).collect();
    for (k, outcome) in pin_outcomes {
        match outcome {
            Ok(c) => capacitances[k].push(c),
            Err(error) => {
                failed[k].get_or_insert(error);
            }
        }
    }

    // disable arcs: the on-resistance, then one run per output edge serving every load
    let convention = disable::Convention::default();
    let mut disable_plans = Vec::new();
    for (k, (model, _)) in models.iter().enumerate() {
        if failed[k].is_some() || model.three_state.is_none() {
            continue;
        }
        let sweeps = disable::plan(model, &kit)?;
        if !sweeps.is_empty() {
            disable_plans.push((k, sweeps));
        }
    }
    let bar = progress(disable_plans.len(), "disable runs");
    let disable_outcomes: Vec<(usize, Result<Vec<disable::DisableResult>>)> = pool.install(|| {
        disable_plans
            .par_iter()
            .map(|(k, sweeps)| {
                let (model, file) = &models[*k];
                let bench = sweep::Bench { corner, conventions: &conventions, subckt: file, ports: &model.subckt.ports };
                let dir = runs.join(&model.subckt.name);
                let outcome = disable::on_resistance(sweeps, &bench, &dir).and_then(|on| {
                    sweeps
                        .par_iter()
                        .map(|s| disable::run_disable(s, &bench, &on, &convention, &dir).and_then(|found| disable::split_disable(s, &bench, &on, &convention, &dir, found)))
                        .collect::<Result<Vec<_>>>()
                });
                report_failure(&bar, &model.subckt.name, &outcome);
                (*k, outcome)
            })
            .collect()
    });
    bar.finish();
    let mut disables: Vec<Vec<disable::DisableResult>> = models.iter().map(|_| Vec::new()).collect();
    for (k, outcome) in disable_outcomes {
        match outcome {
            Ok(results) => disables[k] = results,
            Err(error) => {
                failed[k].get_or_insert(error);
            }
        }
    }

    let mut work = Vec::new();
    for (k, (model, _)) in models.iter().enumerate() {
        if failed[k].is_some() {
            continue;
        }
        for mut sweep in sweep::plan(model, &kit)? {
            if model.three_state.is_some() {
                let own = capacitances[k]
                    .iter()
                    .find(|c| c.pin == model.output)
                    .with_context(|| format!("{}: no capacitance of the three-state output", model.subckt.name))?;
                let own_pf = if sweep.output_rises { own.rise_pf } else { own.fall_pf };
                sweep = sweep.with_own_capacitance(own_pf);
            }
            work.push((k, sweep));
        }
    }

    // every part of a sweep is a job of its own
    let processes: Vec<(usize, sweep::Rows)> =
        work.iter().enumerate().flat_map(|(s, (_, sweep))| sweep.row_parts().into_iter().map(move |rows| (s, rows))).collect();
    let bar = progress(processes.len(), "sweep runs");
    let part_outcomes: Vec<(usize, Result<sweep::Part>)> = pool.install(|| {
        processes.par_iter()
            .map(|(s, rows)| {
                let (k, sweep) = &work[*s];
                let (model, file) = &models[*k];
                let bench = sweep::Bench { corner, conventions: &conventions, subckt: file, ports: &model.subckt.ports };
                let outcome = sweep::run_part(sweep, &bench, &runs.join(&model.subckt.name), rows);
                report_failure(&bar, &model.subckt.name, &outcome);
                (*s, outcome)
            })
            .collect()
    });
    bar.finish();

    let mut merged = sweep::gather(work.len(), part_outcomes)?;

    // split the lattice where it bends, a round at a time, each part a job of its own
    for round in 0..grid::REFINE_ROUNDS {
        let plans: Vec<Option<sweep::Refinement>> = merged
            .iter()
            .enumerate()
            .map(|(s, result)| result.as_ref().ok().and_then(|result| sweep::plan_refinement(&work[s].1, result, round)))
            .collect();
        let processes: Vec<(usize, usize)> = plans
            .iter()
            .enumerate()
            .flat_map(|(s, plan)| plan.iter().flat_map(move |plan| (0..plan.parts.len()).map(move |part| (s, part))))
            .collect();
        if processes.is_empty() {
            break;
        }
        let bar = progress(processes.len(), &format!("split runs, round {}", round + 1));
        let outcomes: Vec<(usize, Result<sweep::RefinedPart>)> = pool.install(|| {
            processes
                .par_iter()
                .map(|(s, part)| {
                    let (k, sweep) = &work[*s];
                    let (model, file) = &models[*k];
                    let bench = sweep::Bench { corner, conventions: &conventions, subckt: file, ports: &model.subckt.ports };
                    let plan = plans[*s].as_ref().expect("a planned refinement");
                    let outcome = sweep::run_refinement(sweep, &bench, &runs.join(&model.subckt.name), plan, *part);
                    report_failure(&bar, &model.subckt.name, &outcome);
                    (*s, outcome)
                })
                .collect()
        });
        bar.finish();
        merged = merged
            .into_iter()
            .zip(&plans)
            .zip(sweep::group(work.len(), outcomes)?)
            .map(|((result, plan), found)| match plan {
                Some(plan) => result.and_then(|result| sweep::apply_refinement(result, plan, found?)),
                None => result,
            })
            .collect();
    }
    let outcomes: Vec<(usize, Result<SweepResult>)> = work.iter().map(|(k, _)| *k).zip(merged).collect();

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
                disable: Vec::new(),
                ageing: None,
            })
        })
        .collect();
    for (k, outcome) in outcomes {
        match outcome {
            Ok(r) => {
                if let Ok(cell) = &mut results[k] {
                    cell.sweeps.push(r);
                }
            }
            Err(error) => {
                failed[k].get_or_insert(error);
            }
        }
    }
    for (k, error) in failed.into_iter().enumerate() {
        if let Some(error) = error {
            results[k] = Err(error.context(format!("{} at {} failed", models[k].0.subckt.name, corner.name)));
        } else if let Ok(cell) = &mut results[k] {
            cell.capacitance = std::mem::take(&mut capacitances[k]);
            cell.disable = std::mem::take(&mut disables[k]);
            cell.ageing = records[k].take();
        }
    }
    for result in results.iter_mut().flatten() {
        result.sweeps.sort_by_key(|s| (s.related_pin.clone(), s.timing_type.clone(), s.timing_sense.clone(), !s.output_rises));
        result.capacitance.sort_by_key(|c| c.pin.clone());
        result.disable.sort_by_key(|d| (d.related_pin.clone(), !d.output_rises));
    }
    Ok(results)
}

fn report_failure<T>(bar: &indicatif::ProgressBar, cell: &str, outcome: &Result<T>) {
    bar.inc(1);
    if let Err(error) = outcome {
        bar.suspend(|| eprintln!("{cell}: {error:#}"));
    }
}

/// Folder of the aged subcircuits of a corner, which `scaledlib netlist` writes too.
pub fn aged_netlist_dir(build: &Path, corner: &str) -> PathBuf {
    build.join("netlist").join(corner)
}

pub fn results_dir(build: &Path, corner: &str) -> PathBuf {
    build.join("results").join(corner)
}

pub fn results_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    results_dir(build, corner).join(format!("{cell}.json"))
}

/// Folder of a corner's ngspice runs, one folder per cell and sweep below it.
pub fn runs_dir(build: &Path, corner: &str) -> PathBuf {
    build.join("runs").join(corner)
}

pub fn save(result: &CellResult, build: &Path) -> Result<PathBuf> {
    let path = results_path(build, &result.corner, &result.cell);
    write_atomic(&path, serde_json::to_string_pretty(result)?)?;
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
