use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::path::{self, BOUND_PCT, PathCase, PathRow, SpiceDeck};
use super::reports::{self, Judged, Outcome, read_library};
use super::scan::{self, Subcircuit};
use super::{AgeingSource, Setup, check_merged_ageing};
use crate::ageing::{AgeingInput, write_aged_netlist_as};
use crate::cell::{CellModel, read_subckt};
use crate::config::{Config, Corner, kit_spice, model_library, shown_path};

pub const CHANGE_BOUND_PCT: f64 = 25.0;

const TITLE: &str = "Mixed timed path against ngspice";
const COMMAND: &str = "mixed-path";

const CASES: [(&str, &str, &str, &str); 2] = [
    (
        "tt_025C_1v80",
        "path_mixed_tt",
        include_str!("../../tests/cases/paths/path_mixed_tt.v"),
        include_str!("../../tests/cases/paths/path_mixed_tt.sdc"),
    ),
    (
        "ss_100C_1v60",
        "path_mixed_ss",
        include_str!("../../tests/cases/paths/path_mixed_ss.v"),
        include_str!("../../tests/cases/paths/path_mixed_ss.sdc"),
    ),
];

/// The mixed path of a base corner, from tests/cases/paths.
pub fn mixed_case(base: &str) -> Result<PathCase> {
    let Some((_, name, verilog, constraints)) = CASES.iter().find(|(corner, ..)| *corner == base) else {
        let known: Vec<&str> = CASES.iter().map(|(corner, ..)| *corner).collect();
        bail!("no mixed path is written for corner {base}, only for {}", known.join(" and "));
    };
    PathCase::new(name, verilog, constraints)
}

/// A fresh base corner and its configured aged corners, whose cells a merged library holds
/// under the names CELL and CELL_SUFFIX.
pub struct MergedSet<'a> {
    pub base: &'a Corner,
    pub aged: Vec<&'a Corner>,
}

impl<'a> MergedSet<'a> {
    pub fn new(config: &'a Config, base: &str) -> Result<MergedSet<'a>> {
        let base = config.corner(base)?;
        if base.is_aged() {
            bail!("corner {} is aged, and a merged set is named by its fresh base corner, {}", base.name, base.kit_corner());
        }
        let aged: Vec<&Corner> = config.corners.iter().filter(|corner| corner.is_aged() && corner.kit_corner() == base.name).collect();
        if aged.is_empty() {
            bail!("no aged corner of {} is configured", base.name);
        }
        Ok(MergedSet { base, aged })
    }

    /// The kit's cell behind a merged name, and the aged corner whose suffix the name carries.
    pub fn source(&self, name: &str) -> (String, Option<&'a Corner>) {
        for corner in &self.aged {
            let Some(ageing) = &corner.ageing else { continue };
            if let Some(cell) = name.strip_suffix(&format!("_{}", ageing.suffix())) {
                return (cell.to_string(), Some(*corner));
            }
        }
        (name.to_string(), None)
    }
}

/// The same path with the kit's cell in every stage.
pub fn fresh_case(path: &PathCase, set: &MergedSet) -> Result<PathCase> {
    let aged: Vec<&str> = path
        .netlist
        .instances
        .iter()
        .map(|instance| instance.cell.as_str())
        .filter(|cell| set.source(cell).1.is_some())
        .collect();
    if aged.is_empty() {
        bail!("the path {} has no aged stage of {}", path.name, set.base.name);
    }
    if aged.len() == path.stages.len() {
        bail!("the path {} has no fresh stage", path.name);
    }

    // every word that names an aged cell of the netlist becomes its kit cell
    let mut verilog = String::with_capacity(path.verilog.len());
    let mut word = String::new();
    let flush = |word: &mut String, verilog: &mut String| {
        if aged.contains(&word.as_str()) {
            verilog.push_str(&set.source(word).0);
        } else {
            verilog.push_str(word);
        }
        word.clear();
    };
    for character in path.verilog.chars() {
        if character.is_ascii_alphanumeric() || character == '_' {
            word.push(character);
        } else {
            flush(&mut word, &mut verilog);
            verilog.push(character);
        }
    }
    flush(&mut word, &mut verilog);

    let fresh = PathCase::new(&format!("{}_fresh", path.name), &verilog, &path.constraints)?;
    let same = fresh.stages.len() == path.stages.len()
        && fresh.stages.iter().zip(&path.stages).all(|(fresh, mixed)| {
            fresh.cell == set.source(&mixed.cell).0 && *fresh == path::Stage { cell: fresh.cell.clone(), ..mixed.clone() }
        });
    if !same {
        bail!("the all-fresh form of {} does not follow the same stages", path.name);
    }
    Ok(fresh)
}

/// The decks of the mixed and the all-fresh path.
pub struct Decks {
    pub mixed: SpiceDeck,
    pub fresh: SpiceDeck,
}

/// Writes the aged subcircuit of every aged stage's cell under its merged name into
/// NETLISTS/CORNER/, and builds both decks. Fresh stages take the kit's subcircuit.
pub fn spice_decks(set: &MergedSet, mixed: &PathCase, fresh: &PathCase, ageing: &AgeingInput, netlists: &Path) -> Result<Decks> {
    let spice_path = kit_spice()?;
    let spice = std::fs::read_to_string(&spice_path).with_context(|| format!("cannot read {}", spice_path.display()))?;
    let models = model_library()?;

    let mut decks = Vec::new();
    for path in [mixed, fresh] {
        let mut cells: Vec<Subcircuit> = Vec::new();
        let mut sources = Vec::new();
        for name in path.cells() {
            let (cell, corner) = set.source(name);
            let kit = scan::subcircuit(&spice, &cell).with_context(|| format!("in {}", spice_path.display()))?;
            let Some(corner) = corner else {
                cells.push(kit);
                sources.push((name.to_string(), shown_path(&spice_path)));
                continue;
            };

            let model = CellModel::from_subckt(read_subckt(&spice, &cell)?)?;
            let dir = netlists.join(&corner.name);
            let (_, file) = write_aged_netlist_as(&model, &spice, corner, ageing, &dir, name)?;
            let text = std::fs::read_to_string(&file).with_context(|| format!("cannot read aged subcircuit {}", file.display()))?;
            let aged = scan::subcircuit(&text, name).with_context(|| format!("in {}", file.display()))?;
            if aged.ports != kit.ports {
                bail!("{} has ports {}, and the kit's {cell} has {}", file.display(), aged.ports.join(" "), kit.ports.join(" "));
            }
            cells.push(aged);
            sources.push((name.to_string(), file.display().to_string()));
        }
        decks.push(SpiceDeck {
            deck: path::path_deck(set.base, path, &cells, &models)?,
            cells: cells.iter().map(|cell| cell.text.as_str()).collect(),
            sources,
        });
    }
    let [mixed, fresh] = <[SpiceDeck; 2]>::try_from(decks).ok().context("two decks are built")?;
    Ok(Decks { mixed, fresh })
}

/// The library must be of the base corner, hold every cell of both paths once and carry in
/// each part the ageing of its corner.
fn check_library(set: &MergedSet, judged: &Judged, lib: &Path, paths: [&PathCase; 2], ageing: &AgeingInput) -> Result<()> {
    let text = scan::strip_comments(&judged.text)?;
    let library = scan::library(&text).with_context(|| format!("in {}", lib.display()))?;
    let library = scan::level(library.body).with_context(|| format!("in {}", lib.display()))?;
    scan::check_corner(&library, set.base).with_context(|| format!("in {}", lib.display()))?;
    path::check_process(&library, set.base).with_context(|| format!("in {}", lib.display()))?;

    // the aged subcircuits are written from the ageing table, so a recorded --k could not be followed
    if text.contains("nbti_k_override") {
        bail!(
            "{} records a --k override (nbti_k_override), and the mixed path writes its aged subcircuits from {} alone",
            lib.display(),
            ageing.path.display()
        );
    }
    check_merged_ageing(&judged.text, &judged.file, set.base, &set.aged, &ageing.table)?;
    paths.into_iter().try_for_each(|path| path::check_cells(&library, path, lib))
}

/// Times a mixed path and its all-fresh form through a merged library already read, whose file
/// OpenSTA reads again.
pub fn timed_mixed(set: &MergedSet, lib: &Path, judged: &Judged, ageing: &AgeingInput, path: PathCase, run_dir: &Path) -> Result<MixedReport> {
    let fresh = fresh_case(&path, set)?;
    check_library(set, judged, lib, [&path, &fresh], ageing)?;
    let decks = spice_decks(set, &path, &fresh, ageing, &run_dir.join("netlist"))?;

    let sta_mixed = path::run_sta(lib, &path, &run_dir.join("sta").join("mixed"))?;
    let sta_fresh = path::run_sta(lib, &fresh, &run_dir.join("sta").join("fresh"))?;
    path::check_unchanged(lib, judged)?;
    let spice_mixed = path::run_spice(set.base, &decks.mixed, &run_dir.join("spice").join("mixed"))?;
    let spice_fresh = path::run_spice(set.base, &decks.fresh, &run_dir.join("spice").join("fresh"))?;

    let mixed_rows = path::compare(&sta_mixed, &spice_mixed).context("on the mixed path")?;
    let fresh_rows = path::compare(&sta_fresh, &spice_fresh).context("on the all-fresh path")?;
    let rows = judge_change(mixed_rows, fresh_rows)?;
    let stages = path
        .stages
        .iter()
        .map(|stage| {
            let (cell, corner) = set.source(&stage.cell);
            let file = decks.mixed.sources.iter().find(|(name, _)| *name == stage.cell).map(|(_, file)| file.clone()).unwrap_or_default();
            StageSource {
                instance: stage.instance.clone(),
                cell: stage.cell.clone(),
                kit_cell: cell,
                corner: corner.map_or(set.base.name.clone(), |corner| corner.name.clone()),
                file,
            }
        })
        .collect();
    Ok(judge_mixed(&set.base.name, path, fresh, stages, rows))
}

/// One input edge of both paths, and the change that ageing makes to it.
#[derive(Clone, Debug)]
pub struct ChangeRow {
    pub mixed: PathRow,
    pub fresh: PathRow,
    pub sta_change_ns: f64,
    pub spice_change_ns: f64,
    /// the difference of the two changes, in % of ngspice's change
    pub change_error_pct: f64,
}

/// Pairs the rows of the mixed and the all-fresh path by input edge. The output edge of each
/// input edge must be the same on both.
pub fn judge_change(mixed: Vec<PathRow>, fresh: Vec<PathRow>) -> Result<Vec<ChangeRow>> {
    if mixed.len() != fresh.len() {
        bail!("the mixed path has {} timed edges and the all-fresh path {}", mixed.len(), fresh.len());
    }
    let mut rows = Vec::new();
    for row in mixed {
        let matching: Vec<&PathRow> = fresh.iter().filter(|other| other.input_edge == row.input_edge).collect();
        let [twin] = matching.as_slice() else {
            bail!("the all-fresh path has {} rows of the {} input edge, not one", matching.len(), row.input_edge);
        };
        if twin.output_edge != row.output_edge {
            bail!(
                "the {} input edge gives a {} output on the mixed path and a {} output all fresh",
                row.input_edge,
                row.output_edge,
                twin.output_edge
            );
        }
        let sta_change_ns = row.sta_ns - twin.sta_ns;
        let spice_change_ns = row.spice_ns - twin.spice_ns;
        rows.push(ChangeRow {
            fresh: (*twin).clone(),
            sta_change_ns,
            spice_change_ns,
            change_error_pct: change_error_pct(sta_change_ns, spice_change_ns),
            mixed: row,
        });
    }
    Ok(rows)
}

/// The change OpenSTA gives against ngspice's, in % of ngspice's change. No change in ngspice
/// gives an infinite error, or NaN when OpenSTA has none either.
pub fn change_error_pct(sta_change_ns: f64, spice_change_ns: f64) -> f64 {
    (sta_change_ns - spice_change_ns).abs() / spice_change_ns.abs() * 100.0
}

/// The cell of a stage of the mixed path, with its kit cell, its corner and the file of the
/// subcircuit simulated.
#[derive(Clone, Debug)]
pub struct StageSource {
    pub instance: String,
    pub cell: String,
    pub kit_cell: String,
    pub corner: String,
    pub file: String,
}

pub struct MixedReport {
    pub base: String,
    pub path: PathCase,
    pub fresh: PathCase,
    pub stages: Vec<StageSource>,
    pub rows: Vec<ChangeRow>,
    pub worst_path_pct: f64,
    pub worst_change_pct: f64,
    pub path_bound_pct: f64,
    pub change_bound_pct: f64,
}

pub fn judge_mixed(base: &str, path: PathCase, fresh: PathCase, stages: Vec<StageSource>, rows: Vec<ChangeRow>) -> MixedReport {
    let worst_path_pct = scan::worst(rows.iter().flat_map(|row| [row.mixed.error_pct, row.fresh.error_pct]));
    let worst_change_pct = scan::worst(rows.iter().map(|row| row.change_error_pct));
    MixedReport {
        base: base.to_string(),
        path,
        fresh,
        stages,
        rows,
        worst_path_pct,
        worst_change_pct,
        path_bound_pct: BOUND_PCT,
        change_bound_pct: CHANGE_BOUND_PCT,
    }
}

impl MixedReport {
    pub fn passed(&self) -> bool {
        !self.rows.is_empty() && self.worst_path_pct <= self.path_bound_pct && self.worst_change_pct <= self.change_bound_pct
    }

    /// A figure that is not a number, or no figure, fails rather than misses.
    pub fn outcome(&self) -> Outcome {
        if self.passed() {
            Outcome::Pass
        } else if self.rows.is_empty() || self.worst_path_pct.is_nan() || self.worst_change_pct.is_nan() {
            Outcome::Fail
        } else {
            Outcome::Miss
        }
    }

    /// Whether the change of every edge is within its bound.
    pub fn change_passed(&self) -> bool {
        !self.rows.is_empty() && self.worst_change_pct <= self.change_bound_pct
    }

    /// The result line's text: the worst path error and the worst change error, with their edges.
    pub fn result(&self) -> String {
        if self.rows.is_empty() {
            return "no edge was timed".to_string();
        }
        let paths: Vec<(&str, &PathRow)> = self.rows.iter().flat_map(|row| [("mixed", &row.mixed), ("all-fresh", &row.fresh)]).collect();
        let errors: Vec<f64> = paths.iter().map(|(_, row)| row.error_pct).collect();
        let (which, row) = paths[reports::worst_index(&errors).expect("rows are present")];
        let path = if row.error_pct.is_nan() {
            format!("the {which} path gives no error on the {} input edge", row.input_edge)
        } else {
            format!("worst path error {:.2}% on the {which} path's {} input edge against {}%", row.error_pct, row.input_edge, self.path_bound_pct)
        };
        let index = reports::worst_index(&self.rows.iter().map(|row| row.change_error_pct).collect::<Vec<_>>()).expect("rows are present");
        let row = &self.rows[index];
        let change = if row.change_error_pct.is_nan() {
            format!("neither OpenSTA nor ngspice changes the {} input edge", row.mixed.input_edge)
        } else {
            format!(
                "worst change error {:.2}% of ngspice's change on the {} input edge against {}%",
                row.change_error_pct, row.mixed.input_edge, self.change_bound_pct
            )
        };
        format!("{path}; {change}")
    }

    /// One line per bound missed, naming the corner, the path and the input edge.
    pub fn misses(&self) -> Vec<String> {
        let mut lines = Vec::new();
        for row in &self.rows {
            for (which, path) in [("mixed", &row.mixed), ("all-fresh", &row.fresh)] {
                if !(path.error_pct <= self.path_bound_pct) {
                    lines.push(format!(
                        "miss: {which} path arrival at {}, {} input edge: OpenSTA {:.5} ns against ngspice {:.5} ns, {:.2}% against {}%",
                        self.base, path.input_edge, path.sta_ns, path.spice_ns, path.error_pct, self.path_bound_pct
                    ));
                }
            }
            if row.change_error_pct.is_nan() {
                lines.push(format!("fail: mixed path change at {}, {} input edge: neither OpenSTA nor ngspice changes it", self.base, row.mixed.input_edge));
            } else if !(row.change_error_pct <= self.change_bound_pct) {
                lines.push(format!(
                    "miss: mixed path change at {}, {} input edge: OpenSTA {:.2} ps against ngspice {:.2} ps, {:.2}% of ngspice's change against {}%",
                    self.base,
                    row.mixed.input_edge,
                    row.sta_change_ns * 1e3,
                    row.spice_change_ns * 1e3,
                    row.change_error_pct,
                    self.change_bound_pct
                ));
            }
        }
        lines
    }

    pub fn method(&self) -> String {
        let stimulus = &self.path.stimulus;
        format!(
            "The path {} mixes fresh cells of {} with aged cells of its merged set. It is timed in OpenSTA with the merged library and simulated in ngspice with the kit's subcircuit in each fresh stage and the netlist writer's aged subcircuit, under the merged name, in each aged stage. The same path is timed with the fresh cell in every stage. A {} ns input transition and a {} pF load are used. Each arrival at {} must be within {}% of ngspice's, and the change that ageing makes (mixed less all-fresh) in OpenSTA within {}% of ngspice's change, for each input edge.",
            self.path.name,
            self.base,
            stimulus.slew_ns,
            stimulus.load_pf,
            stimulus.output,
            self.path_bound_pct,
            self.change_bound_pct
        )
    }

    pub fn table(&self) -> String {
        let mut out = String::from("| stage | cell | corner | input | output | tied | subcircuit simulated |\n|---|---|---|---|---|---|---|\n");
        for (stage, source) in self.path.stages.iter().zip(&self.stages) {
            let _ = writeln!(
                out,
                "| {} | {} | {} | {} ({}) | {} ({}) | {} | {} |",
                stage.instance,
                stage.cell,
                source.corner,
                stage.input_pin,
                stage.input_net,
                stage.output_pin,
                stage.output_net,
                stage.tied_text(),
                source.file
            );
        }
        let kit = shown_path(&kit_spice().unwrap_or_else(|_| PathBuf::from("the kit's cell netlist")));
        let _ = writeln!(
            out,
            "\nThe all-fresh path {} has the same stages, each with the fresh cell named in the kit, simulated from {kit}.",
            self.fresh.name
        );
        let stimulus = &self.path.stimulus;
        let _ = writeln!(
            out,
            "\nInput transition {} ns on {}, external load {} pF on {}.\n",
            stimulus.slew_ns, stimulus.input, stimulus.load_pf, stimulus.output
        );

        out.push_str("| input edge | output edge | STA mixed (ns) | SPICE mixed (ns) | error (%) | STA fresh (ns) | SPICE fresh (ns) | error (%) | STA change (ns) | SPICE change (ns) | change error (%) | result |\n");
        out.push_str("|---|---|---|---|---|---|---|---|---|---|---|---|\n");
        for row in &self.rows {
            let passed = row.mixed.error_pct <= self.path_bound_pct
                && row.fresh.error_pct <= self.path_bound_pct
                && row.change_error_pct <= self.change_bound_pct;
            let result = if passed { "pass" } else { "miss" };
            let _ = writeln!(
                out,
                "| {} | {} | {:.5} | {:.5} | {:.2} | {:.5} | {:.5} | {:.2} | {:.5} | {:.5} | {:.2} | {result} |",
                row.mixed.input_edge,
                row.mixed.output_edge,
                row.mixed.sta_ns,
                row.mixed.spice_ns,
                row.mixed.error_pct,
                row.fresh.sta_ns,
                row.fresh.spice_ns,
                row.fresh.error_pct,
                row.sta_change_ns,
                row.spice_change_ns,
                row.change_error_pct
            );
        }
        let verdict = if self.passed() { "pass" } else { "fail" };
        let _ = writeln!(
            out,
            "\nWorst path error {:.2}% against a bound of {}%, worst change error {:.2}% of ngspice's change against a bound of {}% ({verdict}).",
            self.worst_path_pct, self.path_bound_pct, self.worst_change_pct, self.change_bound_pct
        );
        out
    }

    /// The cells of both paths, each once: the mixed path's, then the kit cells of the fresh one.
    pub fn cells(&self) -> Vec<String> {
        let mut cells: Vec<String> = Vec::new();
        for cell in self.path.cells().into_iter().chain(self.fresh.cells()) {
            if !cells.iter().any(|known| known == cell) {
                cells.push(cell.to_string());
            }
        }
        cells
    }

    /// The report as written, stamped with the library timed, in the form of the stamped reports.
    pub fn render(&self, library: &Judged) -> String {
        let mut out = String::new();
        let _ = writeln!(out, "# {TITLE} at {}\n", self.base);
        let _ = writeln!(out, "Generated by `scaledlib check {COMMAND}`; do not edit. {}\n", self.method());
        let _ = writeln!(out, "library: {}, sha256 {}\n", library.file, library.sha256);
        let _ = writeln!(out, "cells: {}\n", self.cells().join(", "));
        let _ = writeln!(out, "result: {}, {}\n", self.outcome().word(), self.result());
        out.push_str(&self.table());
        out
    }
}

#[derive(clap::Args, Debug)]
pub struct Args {
    /// fresh base corner of the merged set, as configured; a mixed path is written for tt_025C_1v80 and ss_100C_1v60
    #[arg(long)]
    pub corner: String,
    /// merged fresh-and-aged library of that base corner, whose aged cells are named CELL_SUFFIX
    #[arg(long)]
    pub lib: PathBuf,
    /// markdown report to write, naming the library and its sha256; written on a miss too
    #[arg(long)]
    pub report: Option<PathBuf>,
    #[command(flatten)]
    pub setup: Setup,
    #[command(flatten)]
    pub ageing: AgeingSource,
}

pub fn run(args: Args) -> Result<()> {
    reports::clear(args.report.as_deref())?;
    let config = args.setup.load()?;
    let set = MergedSet::new(&config, &args.corner)?;
    let ageing = AgeingInput::load(&args.ageing.ageing, None)?;
    let library = read_library(&args.lib)?;
    let run_dir = args.setup.build.join("checks").join(COMMAND).join(&set.base.name);
    let report = timed_mixed(&set, &args.lib, &library, &ageing, mixed_case(&set.base.name)?, &run_dir)?;

    let text = report.render(&library);
    print!("{text}");
    if let Some(path) = &args.report {
        crate::output::write_atomic(path, &text)?;
        println!("wrote {}", path.display());
    }
    for line in report.misses() {
        println!("{line}");
    }
    match report.outcome() {
        Outcome::Pass => Ok(()),
        outcome => bail!("{COMMAND} at {}: {}, {}", set.base.name, outcome.word(), report.result()),
    }
}
