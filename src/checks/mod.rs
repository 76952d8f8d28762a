pub mod aged;
pub mod aged_reference;
pub mod capacitance;
pub mod disable;
pub mod fixed_points;
pub mod map;
pub mod merged;
pub mod midpoints;
pub mod mixed_path;
pub mod path;
pub mod pending;
pub mod reports;
pub mod roundtrip;
mod scan;
pub mod threestate;

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::ageing::{AgeingRow, AgeingTable, k_volts};
use crate::characterise::library::AGEING_ATTRIBUTES;
use crate::config::{Ageing, Config, Corner};

/// Where the typed aged subcircuits live, one folder per aged corner.
pub const TYPED_AGED: &str = "tests/cases/aged";

/// Configuration and build folder, shared by the checks that read results or corners.
#[derive(clap::Args, Clone, Debug)]
pub struct Setup {
    /// configuration file naming the corners and their cells
    #[arg(long, default_value = "config/sky130hd.toml")]
    pub config: PathBuf,
    /// build folder holding the results, the run folders and the aged subcircuits
    #[arg(long, default_value = "build")]
    pub build: PathBuf,
}

impl Setup {
    pub fn load(&self) -> Result<Config> {
        Config::load(&self.config)
    }
}

/// The subcircuit a check simulates for a cell at an aged corner: the one in `netlists` when
/// given, else the typed one where present, else the netlist writer's.
pub fn aged_subcircuit(corner: &Corner, cell: &str, netlists: Option<&Path>, build: &Path) -> PathBuf {
    let file = format!("{cell}.sp");
    if let Some(dir) = netlists {
        return dir.join(file);
    }
    let typed = Path::new(TYPED_AGED).join(&corner.name).join(&file);
    if typed.is_file() {
        return typed;
    }
    crate::characterise::aged_netlist_dir(build, &corner.name).join(file)
}

/// The ageing table that an aged library's nbti_dvt_ref_mv and nbti_k are held to.
#[derive(clap::Args, Clone, Debug)]
pub struct AgeingSource {
    /// ageing table: dVt_ref per stress temperature and VDD, which an aged library's nbti_ attributes must match
    #[arg(long = "ageing", default_value = "config/ageing.toml")]
    pub ageing: PathBuf,
}

impl AgeingSource {
    pub fn load(&self) -> Result<AgeingTable> {
        AgeingTable::load(&self.ageing)
    }
}

/// Holds every cell of a library to the ageing of its corner. At an aged corner each cell must
/// carry every nbti_ attribute, declared by a define, with the corner's configured ageing, the
/// table's dVt_ref for its stress (or the recorded --k override of that row) and the K of that
/// dVt_ref. A fresh library must hold no nbti_ name at all.
pub fn check_library_ageing(text: &str, file: &str, corner: &Corner, table: &AgeingTable) -> Result<()> {
    let problems = ageing_problems(text, corner, table, &Part::WHOLE).with_context(|| format!("cannot read the ageing attributes of {file}"))?;
    refuse_ageing(&problems, file, &format!("the ageing of corner {}", corner.name))
}

/// Holds each part of a merged library to its own corner: a cell named CELL_SUFFIX to the aged
/// corner of that suffix, with the library's defines, and every other cell to the fresh base
/// corner, which must carry no nbti_ attribute.
pub fn check_merged_ageing(text: &str, file: &str, base: &Corner, aged: &[&Corner], table: &AgeingTable) -> Result<()> {
    let suffixes: Vec<String> = aged
        .iter()
        .map(|corner| corner.ageing.as_ref().map(|ageing| format!("_{}", ageing.suffix())))
        .collect::<Option<_>>()
        .with_context(|| format!("a corner given as aged beside {} is fresh", base.name))?;
    let part_of = |cell: &str| suffixes.iter().position(|suffix| cell.ends_with(suffix.as_str()));

    let mut problems = Vec::new();
    let fresh = |cell: &str| part_of(cell).is_none();
    let read = || format!("cannot read the ageing attributes of {file}");
    for problem in ageing_problems(text, base, table, &Part { cells: &fresh, defines: false }).with_context(read)? {
        problems.push(format!("fresh part: {problem}"));
    }
    for (index, corner) in aged.iter().enumerate() {
        let own = |cell: &str| part_of(cell) == Some(index);
        for problem in ageing_problems(text, corner, table, &Part { cells: &own, defines: true }).with_context(read)? {
            problems.push(format!("{} part: {problem}", suffixes[index].trim_start_matches('_')));
        }
    }
    let names: Vec<&str> = std::iter::once(base.name.as_str()).chain(aged.iter().map(|corner| corner.name.as_str())).collect();
    refuse_ageing(&problems, file, &format!("the ageing of corners {} in its parts", names.join(", ")))
}

fn refuse_ageing(problems: &[String], file: &str, what: &str) -> Result<()> {
    if problems.is_empty() {
        return Ok(());
    }
    let mut lines: Vec<String> = problems.iter().take(SHOWN_PROBLEMS).map(|problem| format!("{file}: {problem}")).collect();
    if problems.len() > SHOWN_PROBLEMS {
        lines.push(format!("and {} more", problems.len() - SHOWN_PROBLEMS));
    }
    let count = match problems.len() {
        1 => "1 problem".to_string(),
        count => format!("{count} problems"),
    };
    bail!("{file} does not carry {what} in its nbti_ attributes ({count}):\n{}", lines.join("\n"))
}

const SHOWN_PROBLEMS: usize = 24;

/// What every nbti_ attribute of a cell must read at an aged corner.
struct Wanted<'a> {
    corner: &'a Corner,
    ageing: &'a Ageing,
    table: &'a AgeingTable,
    dvt_ref_mv: f64,
}

/// The cells that one pass of the ageing check holds to its corner, and whether it judges the
/// library's defines.
struct Part<'a> {
    cells: &'a dyn Fn(&str) -> bool,
    defines: bool,
}

impl Part<'_> {
    const WHOLE: Part<'static> = Part { cells: &|_| true, defines: true };
}

fn ageing_problems(text: &str, corner: &Corner, table: &AgeingTable, part: &Part) -> Result<Vec<String>> {
    let text = scan::strip_comments(text)?;
    let library = scan::library(&text)?;
    let top = scan::level(library.body)?;
    let mut problems = Vec::new();

    // defines and stray attributes of the library group
    let mut defines: Vec<Vec<String>> = Vec::new();
    for (name, value) in &top.attributes {
        if *name == "define" {
            let words = scan::arguments(value);
            if words.first().is_some_and(|word| word.starts_with(NBTI)) {
                defines.push(words);
            }
        } else if name.starts_with(NBTI) {
            problems.push(format!("the library group carries {name} ({value}), which belongs on its cells"));
        }
    }

    let mut found = defines.len() + problems.len();
    let mut cells = Vec::new();
    for group in top.groups.iter().filter(|group| group.kind == "cell") {
        let [name] = group.args.as_slice() else {
            bail!("a cell group has {} names", group.args.len());
        };
        let attributes: Vec<(&str, &str)> = scan::level(group.body)?
            .attributes
            .into_iter()
            .filter(|(attribute, _)| attribute.starts_with(NBTI))
            .collect();
        found += attributes.len();
        if (part.cells)(name) {
            cells.push((name.as_str(), attributes));
        }
    }

    match &corner.ageing {
        None => {
            for words in defines.iter().filter(|_| part.defines) {
                problems.push(format!("the library defines {}, and corner {} is fresh", words.join(","), corner.name));
            }
            for (cell, attributes) in &cells {
                for (name, value) in attributes {
                    problems.push(format!("cell {cell} carries {name} ({value}), and corner {} is fresh", corner.name));
                }
            }
        }
        Some(ageing) => {
            let dvt_ref_mv = table
                .dvt_ref_mv(ageing.stress_temp, ageing.stress_vdd)
                .with_context(|| format!("aged corner {}", corner.name))?;
            let wanted = Wanted { corner, ageing, table, dvt_ref_mv };
            if cells.is_empty() {
                problems.push(format!("the library holds no cell, and corner {} is aged", corner.name));
            }
            let overridden = cells.iter().any(|(_, attributes)| attributes.iter().any(|(name, _)| *name == OVERRIDE));
            problems.extend(define_problems(&defines, overridden));
            for (cell, attributes) in &cells {
                problems.extend(wanted.cell_problems(attributes, overridden).into_iter().map(|problem| format!("cell {cell}: {problem}")));
            }
        }
    }

    // a name in a pin, a timing group or a string is in none of the places above
    let stray = match nbti_names(&text).saturating_sub(found) {
        0 => None,
        1 => Some("an nbti_ name stands".to_string()),
        count => Some(format!("{count} nbti_ names stand")),
    };
    if let Some(stray) = stray {
        problems.push(format!("{stray} outside the library's defines and its cells' own attributes"));
    }
    Ok(problems)
}

const NBTI: &str = "nbti_";
const OVERRIDE: &str = "nbti_k_override";

/// Names that start with nbti_, counted where no letter, digit or underscore runs into them.
fn nbti_names(text: &str) -> usize {
    text.match_indices(NBTI)
        .filter(|(at, _)| {
            text[..*at]
                .chars()
                .next_back()
                .is_none_or(|before| !(before.is_ascii_alphanumeric() || before == '_'))
        })
        .count()
}

/// Every ageing attribute in use is defined once, as a cell attribute of its type, and no other
/// nbti_ name is defined.
fn define_problems(defines: &[Vec<String>], overridden: bool) -> Vec<String> {
    let mut problems = Vec::new();
    for (name, kind) in AGEING_ATTRIBUTES {
        let matching: Vec<&Vec<String>> = defines.iter().filter(|words| words[0] == name).collect();
        let used = name != OVERRIDE || overridden;
        let wanted = format!("{name},cell,{kind}");
        match (matching.as_slice(), used) {
            ([], false) => {}
            ([], true) => problems.push(format!("the library has no define({wanted})")),
            ([words], true) if words.join(",") == wanted => {}
            ([words], true) => problems.push(format!("the library defines {}, not {wanted}", words.join(","))),
            (_, false) => problems.push(format!("the library defines {name}, and no cell carries it")),
            (_, true) => problems.push(format!("the library defines {name} {} times", matching.len())),
        }
    }
    for words in defines {
        if !AGEING_ATTRIBUTES.iter().any(|(name, _)| words[0] == *name) {
            problems.push(format!("the library defines {}, which is not an ageing attribute", words.join(",")));
        }
    }
    problems
}

impl Wanted<'_> {
    fn cell_problems(&self, attributes: &[(&str, &str)], overridden: bool) -> Vec<String> {
        let mut problems = Vec::new();
        for (index, (name, value)) in attributes.iter().enumerate() {
            if !AGEING_ATTRIBUTES.iter().any(|(known, _)| known == name) {
                problems.push(format!("{name} ({value}) is not an ageing attribute"));
            } else if attributes[..index].iter().any(|(other, _)| other == name) {
                problems.push(format!("{name} is given more than once"));
            }
        }
        let value = |name: &str| {
            attributes
                .iter()
                .find(|(other, _)| *other == name)
                .map(|(_, value)| value.trim().trim_matches('"').trim())
        };
        let corner = &self.corner.name;
        let ageing = self.ageing;

        // a recorded override decides the dVt_ref, and an unreadable one leaves it open
        let (dvt_ref_mv, source) = match value(OVERRIDE) {
            Some(spec) => match self.overridden_dvt_ref(spec) {
                Ok(dvt_ref_mv) => (Some(dvt_ref_mv), format!("the override {spec}")),
                Err(error) => {
                    problems.push(format!("{OVERRIDE} is \"{spec}\", {error:#}"));
                    (None, String::new())
                }
            },
            None => {
                if overridden {
                    problems.push(format!("has no {OVERRIDE}, and another cell of the library has one"));
                }
                let stress = format!("{} C and {} V", ageing.stress_temp, ageing.stress_vdd);
                (Some(self.dvt_ref_mv), format!("the ageing table at {stress}"))
            }
        };

        let stress = format!("corner {corner} is stressed at");
        let figures = [
            ("nbti_years", Some(ageing.years), format!("corner {corner} is aged"), " years"),
            ("nbti_stress_temperature", Some(ageing.stress_temp), stress.clone(), " C"),
            ("nbti_stress_voltage", Some(ageing.stress_vdd), stress.clone(), " V"),
            ("nbti_dvt_ref_mv", dvt_ref_mv, format!("{source} gives"), " mV"),
            ("nbti_k", dvt_ref_mv.map(k_volts), format!("dVt_ref {} mV gives", dvt_ref_mv.unwrap_or(f64::NAN)), " V s^-1/6"),
        ];
        for (name, _) in AGEING_ATTRIBUTES {
            if name == "nbti_signal_probability" {
                problems.extend(self.probability_problem(value(name)));
                continue;
            }
            let Some((_, wanted, source, unit)) = figures.iter().find(|(figure, ..)| *figure == name) else {
                continue;
            };
            let (Some(written), Some(wanted)) = (value(name), wanted) else {
                match wanted {
                    Some(wanted) => problems.push(format!("has no {name}, and {source} {wanted}{unit}")),
                    None if value(name).is_none() => problems.push(format!("has no {name}")),
                    None => {}
                }
                continue;
            };
            match written.parse::<f64>() {
                Ok(figure) if figure.is_finite() => {
                    if !within_rounding(figure, *wanted) {
                        problems.push(format!("{name} is {written}, and {source} {wanted}{unit}"));
                    }
                }
                _ => problems.push(format!("{name} is '{written}', not a number")),
            }
        }
        problems
    }

    fn probability_problem(&self, written: Option<&str>) -> Option<String> {
        let corner = &self.corner.name;
        let wanted = match self.ageing.signal_probability {
            Some(probability) => probability.to_string(),
            None => "dc".to_string(),
        };
        let Some(written) = written else {
            return Some(format!("has no nbti_signal_probability, and corner {corner} is stressed at \"{wanted}\""));
        };
        let same = match self.ageing.signal_probability {
            Some(probability) => written.parse::<f64>().is_ok_and(|written| written == probability),
            None => written == "dc",
        };
        (!same).then(|| format!("nbti_signal_probability is \"{written}\", and corner {corner} is stressed at \"{wanted}\""))
    }

    /// The dVt_ref of a recorded --k override, which must be a row of the table and the row of
    /// the corner's stress, since the writer records no other.
    fn overridden_dvt_ref(&self, spec: &str) -> Result<f64> {
        let (temp, vdd) = (self.ageing.stress_temp, self.ageing.stress_vdd);
        self.table.with_override(spec)?;
        let own_row = AgeingTable {
            assumptions: self.table.assumptions.clone(),
            rows: vec![AgeingRow { temp_c: temp, vdd, dvt_ref_mv: self.dvt_ref_mv }],
        };
        match own_row.with_override(spec) {
            Ok(replaced) => replaced.dvt_ref_mv(temp, vdd),
            Err(_) => bail!("which replaces another row than that of the corner's stress at {temp} C and {vdd} V"),
        }
    }
}

/// Whether a figure read from a library is the wanted one as the writer rounds it, to ten
/// significant digits.
fn within_rounding(written: f64, wanted: f64) -> bool {
    if wanted == 0.0 {
        return written == 0.0;
    }
    let scientific = format!("{wanted:e}");
    let exponent: i32 = scientific[scientific.find('e').map_or(0, |at| at + 1)..].parse().unwrap_or(0);
    let half_digit = 0.5 * 10f64.powi(exponent - 9);
    // the margin covers the binary error of parsing and subtracting, far below one digit
    (written - wanted).abs() <= half_digit * (1.0 + 1e-6)
}
