use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

use super::library;
use crate::ageing::{AgeingInput, AgeingRecord};
use crate::config::{self, Config, Corner};
use crate::output::{ensure_writable, write_atomic};

/// Most ngspice runs at once that a command takes.
pub const MAX_JOBS: usize = 64;

pub fn library_path(dir: &Path, corner: &str) -> PathBuf {
    dir.join(format!("scaledlib_hd__{corner}.lib"))
}

/// Settings of a command that simulates.
pub struct Settings<'a> {
    pub config_path: &'a Path,
    pub build: &'a Path,
    pub run: &'a str,
    pub jobs: usize,
}

/// One corner of a command: its cells and the library it writes.
struct Job<'a> {
    corner: &'a Corner,
    cells: Vec<String>,
    output: PathBuf,
}

// checks before the first simulation

/// Kit files and tools that a command reads.
#[derive(Default)]
pub struct Needs {
    /// each corner's kit Liberty and the kit LEF, which writing a library reads
    pub kit_liberty: bool,
    pub kit_spice: bool,
    /// ngspice and the model library
    pub simulator: bool,
}

impl Needs {
    pub fn everything() -> Needs {
        Needs { kit_liberty: true, kit_spice: true, simulator: true }
    }
}

/// Checks every kit file, the simulator and the ageing rows that a command needs, then makes and
/// probes each output folder in the order given. Each problem is named by its path, and nothing
/// has been simulated or written when one is found.
pub fn preflight(corners: &[&Corner], needs: &Needs, ageing: Option<&AgeingInput>, outputs: &[PathBuf]) -> Result<()> {
    let mut files = Vec::new();
    if needs.kit_liberty {
        for corner in corners {
            files.push(corner.kit_liberty()?);
        }
        files.push(config::kit_lef()?);
    }
    if needs.kit_spice {
        files.push(config::kit_spice()?);
    }
    if needs.simulator {
        files.push(config::model_library()?);
    }

    let mut problems = Vec::new();
    let mut seen = Vec::new();
    for file in files {
        if seen.contains(&file) {
            continue;
        }
        match std::fs::File::open(&file).and_then(|opened| opened.metadata()) {
            Ok(meta) if meta.is_file() => {}
            Ok(_) => problems.push(format!("kit file {} is not a file", file.display())),
            Err(error) => problems.push(format!("kit file {} cannot be read: {error}", file.display())),
        }
        seen.push(file);
    }
    if needs.simulator
        && let Err(error) = crate::sim::runner::find_ngspice()
    {
        problems.push(format!("{error:#}"));
    }
    if let Some(ageing) = ageing {
        if let Err(error) = ageing.check_override_used(corners) {
            problems.push(format!("{error:#}"));
        }
        for corner in corners.iter().filter(|corner| corner.is_aged()) {
            if let Err(error) = ageing.corner_dvt_ref_mv(corner) {
                problems.push(format!("{error:#}"));
            }
        }
    }
    if !problems.is_empty() {
        bail!("nothing was simulated or written:\n  {}", problems.join("\n  "));
    }

    for dir in outputs {
        ensure_writable(dir)?;
    }
    Ok(())
}

/// Output folders of a command that simulates: the library folder first, then the build folder's
/// reports, results and aged subcircuits, and the run folders last.
fn simulation_outputs(lib: &Path, build: &Path, jobs: &[Job]) -> Vec<PathBuf> {
    let mut dirs = vec![lib.to_path_buf(), build.to_path_buf(), build.join("report")];
    for job in jobs {
        dirs.push(super::results_dir(build, &job.corner.name));
        if job.corner.is_aged() {
            dirs.push(super::aged_netlist_dir(build, &job.corner.name));
        }
    }
    dirs.extend(jobs.iter().map(|job| super::runs_dir(build, &job.corner.name)));
    dirs
}

fn folder_of(path: &Path) -> PathBuf {
    match path.parent() {
        Some(parent) if !parent.as_os_str().is_empty() => parent.to_path_buf(),
        _ => PathBuf::from("."),
    }
}

// commands

/// Characterises every configured corner, then writes every library into `lib`. A cell that could
/// not be simulated at any corner ends the run with no library written. The results of the cells
/// that did simulate are kept in BUILD/results, and their runs are reused by deck hash.
pub fn run(settings: &Settings, lib: &Path, ageing: &AgeingInput) -> Result<()> {
    let config = Config::load(settings.config_path)?;
    let jobs: Vec<Job> = config
        .corners
        .iter()
        .map(|corner| Job { corner, cells: config.cells.clone(), output: library_path(lib, &corner.name) })
        .collect();
    let corners: Vec<&Corner> = jobs.iter().map(|job| job.corner).collect();
    preflight(&corners, &Needs::everything(), Some(ageing), &simulation_outputs(lib, settings.build, &jobs))?;

    let failures: Vec<String> = jobs.iter().flat_map(|job| simulate(job, settings, ageing)).collect();
    refuse_failures(&failures)?;

    let libraries = jobs.iter().map(|job| compose(settings.config_path, settings.build, job)).collect::<Result<Vec<_>>>()?;
    let reports = jobs.iter().map(|job| ageing_report(job.corner, &job.cells, settings.build)).collect::<Result<Vec<_>>>()?;
    for library in &libraries {
        library.commit(settings.build)?;
    }
    for report in reports.iter().flatten() {
        report.commit()?;
    }
    let misses: String = libraries.iter().flat_map(|library| &library.misses).map(|miss| format!("{}\n", miss.line())).collect();
    write_atomic(&settings.build.join("report").join("misses.txt"), misses)?;
    println!("{}", closing_line(&libraries));
    Ok(())
}

/// Characterises one corner into BUILD/lib under the rule of `run`. A cell left out for a
/// fixed-point miss fails the command too, after the library of the other cells is written.
pub fn characterise(settings: &Settings, corner: &str, requested: &[String], ageing: &AgeingInput) -> Result<()> {
    let config = Config::load(settings.config_path)?;
    let lib = settings.build.join("lib");
    let job = Job { corner: config.corner(corner)?, cells: config.chosen_cells(corner, requested)?, output: library_path(&lib, corner) };
    let outputs = simulation_outputs(&lib, settings.build, std::slice::from_ref(&job));
    preflight(&[job.corner], &Needs::everything(), Some(ageing), &outputs)?;

    refuse_failures(&simulate(&job, settings, ageing))?;
    let library = compose(settings.config_path, settings.build, &job)?;
    let report = ageing_report(job.corner, &job.cells, settings.build)?;
    library.commit(settings.build)?;
    if let Some(report) = report {
        report.commit()?;
    }
    println!("{}", closing_line(std::slice::from_ref(&library)));
    if !library.misses.is_empty() {
        bail!("{} left out at {corner}", cell_count(library.misses.len()));
    }
    Ok(())
}

/// Writes a corner's library from its stored results alone. A cell without results fails the
/// command with nothing written.
pub fn write(config_path: &Path, build: &Path, corner: &str, requested: &[String], output: Option<PathBuf>) -> Result<()> {
    let config = Config::load(config_path)?;
    let output = output.unwrap_or_else(|| library_path(&build.join("lib"), corner));
    let job = Job { corner: config.corner(corner)?, cells: config.chosen_cells(corner, requested)?, output };
    let needs = Needs { kit_liberty: true, ..Needs::default() };
    preflight(&[job.corner], &needs, None, &[folder_of(&job.output), build.join("report")])?;

    let library = compose(config_path, build, &job)?;
    library.commit(build)?;
    println!("{}", closing_line(std::slice::from_ref(&library)));
    Ok(())
}

/// Writes the aged subcircuit of each cell of an aged corner into BUILD/netlist/CORNER/ and
/// prints the shift of every PMOS. With `merged_names`, each is written under its name in a
/// merged library, CELL_SUFFIX, into BUILD/netlist/CORNER/merged/ instead.
pub fn netlist(config_path: &Path, build: &Path, corner: &str, requested: &[String], ageing: &AgeingInput, merged_names: bool) -> Result<()> {
    let config = Config::load(config_path)?;
    let cells = config.chosen_cells(corner, requested)?;
    let corner = config.corner(corner)?;
    let Some(aged) = &corner.ageing else {
        bail!("corner {} is not aged, and its decks include the kit's subcircuits", corner.name);
    };
    let mut dir = super::aged_netlist_dir(build, &corner.name);
    if merged_names {
        dir = dir.join(MERGED_FOLDER);
    }
    let needs = Needs { kit_spice: true, ..Needs::default() };
    preflight(&[corner], &needs, Some(ageing), std::slice::from_ref(&dir))?;

    let spice = config::kit_spice()?;
    let kit_text = std::fs::read_to_string(&spice).with_context(|| format!("cannot read {}", spice.display()))?;
    println!("| cell | device | gate | alpha | shift (mV) |\n|---|---|---|---|---|");
    for cell in &cells {
        let subckt = crate::cell::read_subckt(&kit_text, cell).with_context(|| format!("in {}", spice.display()))?;
        let model = crate::cell::CellModel::from_subckt(subckt)?;
        let name = if merged_names { merged_name(cell, aged) } else { cell.clone() };
        let (record, path) = crate::ageing::write_aged_netlist_as(&model, &kit_text, corner, ageing, &dir, &name)?;
        for device in &record.devices {
            println!("| {cell} | {} | {} | {} | {:.2} |", device.device, device.gate, device.alpha, device.shift_mv);
        }
        eprintln!("wrote {}", path.display());
    }
    Ok(())
}

/// The folder under BUILD/netlist/CORNER/ of the subcircuits written under their merged names.
pub const MERGED_FOLDER: &str = "merged";

/// A cell's name in a merged library, where an aged corner's cells take its suffix.
pub fn merged_name(cell: &str, ageing: &crate::config::Ageing) -> String {
    format!("{cell}_{}", ageing.suffix())
}

// simulation

/// Simulates the cells of a corner and saves the results of every cell that simulated. Returns
/// one line for each cell that did not, naming it, its corner and the deck or file.
fn simulate(job: &Job, settings: &Settings, ageing: &AgeingInput) -> Vec<String> {
    let started = std::time::Instant::now();
    let cpu_before = cpu_seconds();
    let outcomes = match super::characterise_corner(job.corner, ageing, &job.cells, settings.build, settings.run, settings.jobs) {
        Ok(outcomes) => outcomes,
        Err(error) => return vec![first_line(&error.context(format!("corner {} could not be simulated", job.corner.name)))],
    };
    let mut failures = Vec::new();
    for outcome in outcomes {
        let saved = outcome.and_then(|result| {
            let path = super::save(&result, settings.build).with_context(|| format!("results of {} at {}", result.cell, result.corner))?;
            Ok((result, path))
        });
        match saved {
            Ok((result, path)) => println!("{}: {} sweeps, results in {}", result.cell, result.sweeps.len(), path.display()),
            Err(error) => failures.push(first_line(&error)),
        }
    }
    println!(
        "{}: {:.0} s wall, {:.0} s CPU of ngspice and scaledlib",
        job.corner.name,
        started.elapsed().as_secs_f64(),
        cpu_seconds() - cpu_before
    );
    failures
}

/// The error chain on one line; the ngspice log that follows it was printed when the run failed.
fn first_line(error: &anyhow::Error) -> String {
    format!("{error:#}").lines().next().unwrap_or_default().to_string()
}

fn refuse_failures(failures: &[String]) -> Result<()> {
    if failures.is_empty() {
        return Ok(());
    }
    bail!("no library was written, because these could not be simulated:\n  {}", failures.join("\n  "))
}

/// CPU time of this process and its finished children, from /proc.
fn cpu_seconds() -> f64 {
    let Ok(stat) = std::fs::read_to_string("/proc/self/stat") else { return f64::NAN };
    let Some(rest) = stat.rsplit_once(')').map(|(_, r)| r) else { return f64::NAN };
    let fields: Vec<&str> = rest.split_whitespace().collect();
    let ticks: f64 = [11, 12, 13, 14].iter().filter_map(|&k| fields.get(k)?.parse::<f64>().ok()).sum();
    ticks / 100.0
}

// libraries

/// A cell left out of its library because a fixed point missed.
struct Miss {
    cell: String,
    corner: String,
    aged: bool,
    worst: String,
    missed: usize,
}

impl Miss {
    /// The locked row of signoff/pending under which the cell must stand.
    fn pending_item(&self) -> String {
        format!("{}:liberty:{}/{}/present", if self.aged { "aged" } else { "fresh" }, self.cell, self.corner)
    }

    fn line(&self) -> String {
        format!("{}/{}: misses its fixed points, worst {}; {} of its fixed points miss", self.cell, self.corner, self.worst, self.missed)
    }
}

/// A corner's library and fixed-point report, composed from its results before anything is written.
struct CornerLibrary {
    corner: String,
    output: PathBuf,
    text: String,
    fixed_points: String,
    misses: Vec<Miss>,
    cells: usize,
}

fn compose(config_path: &Path, build: &Path, job: &Job) -> Result<CornerLibrary> {
    let corner = job.corner;
    let kit = crate::liberty::parse_file(&corner.kit_liberty()?)?;
    let mut groups = Vec::new();
    let mut all_tables = Vec::new();
    let mut misses = Vec::new();
    let mut report = String::new();
    let mut ageing: Option<(String, AgeingRecord)> = None;
    let mut runs: Vec<String> = Vec::new();
    for cell in &job.cells {
        let result = super::load(build, &corner.name, cell)?;
        if !runs.contains(&result.run) {
            runs.push(result.run.clone());
        }
        match (&result.ageing, corner.is_aged()) {
            (Some(record), true) => match &ageing {
                Some((first, expected)) => {
                    if let Some(difference) = library::ageing_difference(expected, record) {
                        bail!("{first} and {cell} at {} were aged differently: {difference}", corner.name);
                    }
                }
                None => ageing = Some((cell.clone(), record.clone())),
            },
            (None, false) => {}
            (None, true) => bail!(
                "{cell} at aged corner {} has no ageing record in its results {}, so no library was written",
                corner.name,
                super::results_path(build, &corner.name, cell).display()
            ),
            (Some(_), false) => bail!("{cell} at fresh corner {} has aged results", corner.name),
        }
        let area = crate::lef::kit_area(cell)?;
        let written = library::cell_group(&result, area)?;
        for table in &written.tables {
            for point in &table.fixed {
                let when = match &table.side {
                    Some(side) => format!(" when {}", crate::cell::when_text(side)?),
                    None => String::new(),
                };
                report.push_str(&format!(
                    "| {} | {} {}{when} {} | {:.4} | {:.5} | {:.5} | {:.5} | {:+.2} | {} |\n",
                    cell,
                    table.related_pin,
                    table.timing_type,
                    table.name,
                    point.slew_ns,
                    point.load_pf,
                    point.simulated_ns,
                    point.table_ns,
                    point.error_pct(),
                    if point.passed() { "pass" } else { "miss" }
                ));
            }
        }
        let missed = written.tables.iter().flat_map(|t| t.fixed.iter()).filter(|p| !p.passed()).count();
        if missed > 0 {
            let (table, point) = library::worst_fixed(&written.tables).context("a missed fixed point and no worst one")?;
            misses.push(Miss {
                cell: cell.clone(),
                corner: corner.name.clone(),
                aged: corner.is_aged(),
                worst: library::describe(table, point),
                missed,
            });
            continue;
        }
        all_tables.extend(written.tables);
        groups.push(written.group);
    }

    let name = format!("scaledlib_hd__{}", corner.name);
    let mut group = library::library_group(&name, &kit, groups, &all_tables)?;
    let mut ageing_text = String::new();
    if let Some((cell, record)) = &ageing {
        let attributes = library::ageing_attributes(record).with_context(|| format!("{cell} at {}", corner.name))?;
        library::declare_ageing(&mut group, &attributes)?;
        ageing_text = format!("   {}\n   ageing assumptions: {}\n", record.corner_line(), record.assumptions.trim());
    }
    let run_text = match runs.as_slice() {
        [one] => format!("run {one}"),
        _ => format!("runs {}", runs.join(", ")),
    };
    let header = format!(
        "/* {name}: generated by scaledlib {} from its own ngspice runs; do not edit.\n   configuration {}, corner {} ({} process, {} V, {} C), {run_text}.\n   conventions, units and operating conditions are those of the kit's Liberty of {}.\n{ageing_text}*/\n",
        env!("CARGO_PKG_VERSION"),
        config_path.display(),
        corner.name,
        corner.process,
        corner.vdd,
        corner.temp,
        corner.kit_corner(),
    );
    let fixed_points = format!(
        "| cell | arc | slew (ns) | load (pF) | ngspice (ns) | table (ns) | error (%) | result |\n|---|---|---|---|---|---|---|---|\n{report}"
    );
    Ok(CornerLibrary {
        corner: corner.name.clone(),
        output: job.output.clone(),
        text: format!("{header}{}", crate::liberty::write_library(&group)),
        fixed_points,
        misses,
        cells: job.cells.len(),
    })
}

impl CornerLibrary {
    /// Writes the library and its fixed-point and miss reports, each whole or not at all.
    fn commit(&self, build: &Path) -> Result<()> {
        write_atomic(&self.output, &self.text)?;
        let reports = build.join("report");
        write_atomic(&reports.join(format!("fixed_points.{}.md", self.corner)), &self.fixed_points)?;
        let misses: String = self.misses.iter().map(|miss| format!("{}\n", miss.line())).collect();
        write_atomic(&reports.join(format!("misses.{}.txt", self.corner)), misses)?;
        println!("wrote {} with {} of {} cells", self.output.display(), self.cells - self.misses.len(), self.cells);
        for miss in &self.misses {
            println!("left out: {}", miss.line());
        }
        Ok(())
    }
}

/// The last line of a command that writes libraries.
fn closing_line(libraries: &[CornerLibrary]) -> String {
    let misses: Vec<&Miss> = libraries.iter().flat_map(|library| &library.misses).collect();
    if misses.is_empty() {
        let count = libraries.len();
        return format!(
            "every library was written ({count} of {count}), with every configured cell; no cell was left out"
        );
    }
    let items: Vec<String> = misses.iter().map(|miss| format!("{} (worst {})", miss.pending_item(), miss.worst)).collect();
    format!(
        "{} left out of the written libraries, and each must stand in signoff/pending with its measured error: {}",
        cell_count(misses.len()),
        items.join("; ")
    )
}

fn cell_count(count: usize) -> String {
    if count == 1 { "1 cell".to_string() } else { format!("{count} cells") }
}

/// The aged report of a corner, when its base corner's results are in the same build folder.
/// The aged report of an aged corner against its base corner, composed before any library is
/// written so that a report that cannot be made leaves nothing written. None at a fresh corner.
fn ageing_report(corner: &Corner, cells: &[String], build: &Path) -> Result<Option<Report>> {
    if !corner.is_aged() {
        return Ok(None);
    }
    let base = corner.kit_corner();
    let mut pairs = Vec::new();
    for cell in cells {
        let (Ok(fresh), Ok(aged)) = (super::load(build, base, cell), super::load(build, &corner.name, cell)) else {
            println!("no ageing report for {cell} at {}: the results of {base} or of the aged corner are missing", corner.name);
            continue;
        };
        pairs.push((fresh, aged));
    }
    if pairs.is_empty() {
        return Ok(None);
    }
    let text = crate::report::ageing_report(&corner.name, &pairs).with_context(|| {
        format!("ageing report of {} against {base}, from {} and {}", corner.name, super::results_dir(build, base).display(), super::results_dir(build, &corner.name).display())
    })?;
    Ok(Some(Report { path: build.join("report").join(format!("ageing.{}.md", corner.name)), text }))
}

struct Report {
    path: PathBuf,
    text: String,
}

impl Report {
    fn commit(&self) -> Result<()> {
        write_atomic(&self.path, &self.text)?;
        println!("wrote {}", self.path.display());
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn miss(cell: &str, corner: &str, aged: bool) -> Miss {
        Miss { cell: cell.into(), corner: corner.into(), aged, worst: "A cell_fall at 0.0100 ns, 0.00050 pF: +7.90%".into(), missed: 2 }
    }

    fn library(misses: Vec<Miss>) -> CornerLibrary {
        CornerLibrary { corner: "tt_025C_1v80".into(), output: PathBuf::new(), text: String::new(), fixed_points: String::new(), misses, cells: 2 }
    }

    #[test]
    fn closing_line_counts_the_libraries_when_none_misses() {
        let line = closing_line(&[library(Vec::new()), library(Vec::new())]);
        assert!(line.starts_with("every library was written (2 of 2)"), "{line}");
    }

    #[test]
    fn closing_line_names_every_left_out_cell_and_its_pending_row() {
        let line = closing_line(&[
            library(vec![miss("sky130_fd_sc_hd__nor3_1", "tt_025C_1v80", false)]),
            library(vec![miss("sky130_fd_sc_hd__einvn_1", "ss_100C_1v60_nbti10y_sp50", true)]),
        ]);
        assert!(line.starts_with("2 cells left out"), "{line}");
        assert!(line.contains("fresh:liberty:sky130_fd_sc_hd__nor3_1/tt_025C_1v80/present (worst A cell_fall"), "{line}");
        assert!(line.contains("aged:liberty:sky130_fd_sc_hd__einvn_1/ss_100C_1v60_nbti10y_sp50/present"), "{line}");
        assert!(line.contains("+7.90%") && line.contains("signoff/pending"), "{line}");
    }
}
