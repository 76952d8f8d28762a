use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};

use scaledlib::ageing::AgeingInput;
use scaledlib::characterise::{self, library};
use scaledlib::config::Config;

#[derive(Parser)]
#[command(name = "scaledlib", version, about = "Liberty editing and NBTI-aged characterisation of sky130_fd_sc_hd cells")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(clap::Args, Clone)]
struct Common {
    #[arg(long, default_value = "config/sky130hd.toml")]
    config: PathBuf,
    #[arg(long, default_value = "build")]
    build: PathBuf,
    /// cells to take, by full name; default: every configured cell
    #[arg(long, value_delimiter = ',')]
    cells: Vec<String>,
    /// name of the run, written into results and library headers
    #[arg(long, default_value = "local")]
    run: String,
    #[command(flatten)]
    ageing: AgeingArgs,
}

#[derive(clap::Args, Clone)]
struct AgeingArgs {
    /// ageing table: dVt_ref per stress temperature and VDD
    #[arg(long = "ageing", default_value = "config/ageing.toml")]
    table: PathBuf,
    /// override one row of the ageing table for this run, as TEMP,VDD=MILLIVOLTS (100,1.80=60)
    #[arg(long)]
    k: Option<String>,
}

impl AgeingArgs {
    fn load(&self) -> Result<AgeingInput> {
        AgeingInput::load(&self.table, self.k.as_deref())
    }
}

#[derive(Subcommand)]
enum Command {
    /// characterise one corner and write its library under the build folder
    Characterise {
        #[arg(long)]
        corner: String,
        #[command(flatten)]
        common: Common,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
    },
    /// write the aged subcircuit of every cell of an aged corner into BUILD/netlist/CORNER/
    Netlist {
        #[arg(long)]
        corner: String,
        #[command(flatten)]
        common: Common,
    },
    /// write a corner's Liberty from its results alone
    Write {
        #[arg(long)]
        corner: String,
        #[command(flatten)]
        common: Common,
        #[arg(short, long)]
        output: Option<PathBuf>,
    },
    /// characterise and write every configured corner into lib/
    Run {
        #[arg(default_value = "config/sky130hd.toml")]
        config_file: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, default_value = "lib")]
        lib: PathBuf,
        #[arg(long, default_value = "make-libs")]
        run: String,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
        #[command(flatten)]
        ageing: AgeingArgs,
    },
    /// median error of a written library against the kit's tables of its base corner, per arc class
    KitMedian {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        lib: PathBuf,
        #[command(flatten)]
        common: Common,
    },
    /// histograms of the error against the kit per arc class, from signoff's reference files, checked against its medians
    Histograms {
        #[arg(long, default_value = "build/signoff/fresh")]
        signoff: PathBuf,
        #[arg(long, default_value = "doc/results")]
        out: PathBuf,
        /// name of the run, written into each file
        #[arg(long)]
        run: String,
    },
    /// keep only the named cells of a Liberty file
    Subset {
        lib: PathBuf,
        /// cells to keep, by full name; default: the cell set
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        #[arg(short, long)]
        output: PathBuf,
    },
    /// parse, subset, write and parse again each file, and compare the trees
    Roundtrip {
        #[arg(required = true)]
        libs: Vec<PathBuf>,
        /// cells to keep, by full name; default: the cell set
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// folder for the written subsets; default: none are kept
        #[arg(long)]
        keep: Option<PathBuf>,
    },
    /// parse a Liberty file N times and print the median time and the peak memory
    Parse {
        lib: PathBuf,
        #[arg(long, default_value_t = 5, value_parser = clap::value_parser!(u32).range(1..))]
        repeat: u32,
    },
    /// the project's own checks
    Check {
        #[command(subcommand)]
        check: Check,
    },
    /// studies that fix a measurement convention, printed as markdown tables
    Study {
        #[command(subcommand)]
        study: Study,
    },
}

#[derive(Subcommand)]
enum Study {
    /// three_state_disable: resistors of 5, 10 and 20 times the on-resistance and thresholds of 10% and 20% against the kit's disable tables, then the second simulation at the convention of every run
    Disable {
        #[arg(long)]
        corner: String,
        /// three-state cells, by full name
        #[arg(long, value_delimiter = ',', required = true)]
        cells: Vec<String>,
        #[arg(long, default_value = "config/sky130hd.toml")]
        config: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// folder of the hand-written testbenches, one CELL.sp per cell
        #[arg(long, default_value = "tests/cases/disable")]
        testbenches: PathBuf,
        #[arg(long, default_value_t = default_jobs())]
        jobs: usize,
    },
}

#[derive(Subcommand)]
enum Check {
    /// every table of a written Liberty meets its fixed points within 5% or 2 ps
    FixedPoints(scaledlib::checks::fixed_points::Args),
    /// OpenSTA arrival through tests/cases/paths against ngspice, within 10%
    Path(scaledlib::checks::path::Args),
    /// every pin's capacitance in a library against RC charging at each side state, within 10%, into one report per corner
    Capacitance(scaledlib::checks::capacitance::Args),
    /// disable delay of every three-state cell's results against a hand-written testbench, within 5% or 2 ps, into one report per corner
    Disable(scaledlib::checks::disable::Args),
    /// three-state output tables of every three-state cell in a library against a hand-written testbench, within 5% or 2 ps, into one report per corner
    ThreeState(scaledlib::checks::threestate::Args),
    /// aged einvn_1 at its fixed points, from the sweep and from the netlist writer, against a hand-written aged subcircuit, within 0.5%
    AgedReference(scaledlib::checks::aged_reference::Args),
    /// every written aged subcircuit against the hand calculation of its shifts, within 0.1 mV
    AgedNetlists(scaledlib::checks::aged::NetlistArgs),
    /// the rising delay of an aged arc grows, and more than the falling one, at every grid point
    AgeingDirection(scaledlib::checks::aged::DirectionArgs),
    /// OpenSTA arrivals on tests/cases/roundtrip with each Liberty file as shipped and after the round trip to the cell set, equal to the last printed digit
    RoundtripArrivals(scaledlib::checks::roundtrip::Args),
    /// every Liberty file maps tests/cases/map/bus.v in Yosys, with abc or with the gate map where abc refuses it
    Map(scaledlib::checks::map::Args),
    /// signoff/pending holds no accuracy check
    Pending(scaledlib::checks::pending::Args),
    /// every three-state, disable and capacitance report names the present sha256 of its library, passes and judges every cell of its kind
    Reports(scaledlib::checks::reports::Args),
}

fn cell_set_or(cells: Vec<String>) -> Vec<String> {
    if cells.is_empty() { scaledlib::config::CELL_SET.iter().map(|cell| cell.to_string()).collect() } else { cells }
}

/// One file of `scaledlib roundtrip`, as a row of its table.
fn round_trip_file(lib: &Path, cells: &[String], keep: Option<&Path>) -> Result<String> {
    let text = std::fs::read_to_string(lib).with_context(|| format!("cannot read Liberty file {}", lib.display()))?;
    let started = std::time::Instant::now();
    let trip = scaledlib::liberty::round_trip(&text, &lib.display().to_string(), cells)?;
    let seconds = started.elapsed().as_secs_f64();
    if let Some(difference) = &trip.difference {
        bail!("the tree read back differs: {difference}");
    }
    if let Some(dir) = keep {
        std::fs::create_dir_all(dir).with_context(|| format!("cannot make {}", dir.display()))?;
        let name = lib.file_name().context("a Liberty path without a file name")?;
        std::fs::write(dir.join(name), &trip.written).with_context(|| format!("cannot write into {}", dir.display()))?;
    }
    Ok(format!("| {} | {} | {:.1} | {seconds:.2} | identical |", lib.display(), cells.len(), text.len() as f64 / 1e6))
}

fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2)
}

fn cells_of(config: &Config, common: &Common, corner: &str) -> Result<Vec<String>> {
    let configured = config.cells_at(config.corner(corner)?);
    if common.cells.is_empty() {
        return Ok(configured.to_vec());
    }
    for cell in &common.cells {
        if !configured.contains(cell) {
            bail!("{cell} is not a configured cell at {corner}");
        }
    }
    Ok(common.cells.clone())
}

fn library_path(dir: &Path, corner: &str) -> PathBuf {
    dir.join(format!("scaledlib_hd__{corner}.lib"))
}

/// Writes a corner's library from results, leaving out any cell whose fixed points miss.
fn write_corner(config_path: &Path, config: &Config, corner_name: &str, cells: &[String], build: &Path, output: &Path, run: &str) -> Result<Vec<String>> {
    let corner = config.corner(corner_name)?;
    let kit = scaledlib::liberty::parse_file(&corner.kit_liberty()?)?;
    let mut groups = Vec::new();
    let mut all_tables = Vec::new();
    let mut misses = Vec::new();
    let mut report = String::new();
    let mut ageing_lines: Vec<String> = Vec::new();
    for cell in cells {
        let result = match characterise::load(build, corner_name, cell) {
            Ok(result) => result,
            Err(error) => {
                misses.push(format!("{cell}/{corner_name}: no results ({error:#})"));
                continue;
            }
        };
        match (&result.ageing, corner.is_aged()) {
            (Some(record), true) => {
                let line = record.corner_line();
                if ageing_lines.first().is_some_and(|first| *first != line) {
                    bail!("{cell} at {corner_name} was aged as {line}, and an earlier cell as {}", ageing_lines[0]);
                }
                if ageing_lines.is_empty() {
                    ageing_lines.push(line);
                    ageing_lines.push(format!("ageing assumptions: {}", record.assumptions.trim()));
                }
            }
            (None, false) => {}
            (None, true) => bail!("{cell} at aged corner {corner_name} has results without ageing"),
            (Some(_), false) => bail!("{cell} at fresh corner {corner_name} has aged results"),
        }
        let area = scaledlib::lef::kit_area(cell)?;
        let written = library::cell_group(&result, area)?;
        for table in &written.tables {
            for point in &table.fixed {
                let when = match &table.side {
                    Some(side) => format!(" when {}", scaledlib::cell::when_text(side)?),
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
            misses.push(format!(
                "{cell}/{corner_name}: misses its fixed points, worst {}; {missed} of its fixed points miss",
                library::describe(table, point)
            ));
            continue;
        }
        all_tables.extend(written.tables);
        groups.push(written.group);
    }

    let name = format!("scaledlib_hd__{corner_name}");
    let group = library::library_group(&name, &kit, groups, &all_tables)?;
    let ageing_text: String = ageing_lines.iter().map(|line| format!("   {line}\n")).collect();
    let header = format!(
        "/* {name}: generated by scaledlib {} from its own ngspice runs; do not edit.\n   configuration {}, corner {} ({} process, {} V, {} C), run {}.\n   conventions, units and operating conditions are those of the kit's Liberty of {}.\n{ageing_text}*/\n",
        env!("CARGO_PKG_VERSION"),
        config_path.display(),
        corner.name,
        corner.process,
        corner.vdd,
        corner.temp,
        run,
        corner.kit_corner(),
    );
    if let Some(parent) = output.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(output, format!("{header}{}", scaledlib::liberty::write_library(&group)))?;

    let report_dir = build.join("report");
    std::fs::create_dir_all(&report_dir)?;
    let table = format!(
        "| cell | arc | slew (ns) | load (pF) | ngspice (ns) | table (ns) | error (%) | result |\n|---|---|---|---|---|---|---|---|\n{report}"
    );
    std::fs::write(report_dir.join(format!("fixed_points.{corner_name}.md")), table)?;
    std::fs::write(report_dir.join(format!("misses.{corner_name}.txt")), misses.iter().map(|m| format!("{m}\n")).collect::<String>())?;
    println!("wrote {} with {} of {} cells", output.display(), cells.len() - misses.len(), cells.len());
    for miss in &misses {
        println!("left out: {miss}");
    }
    Ok(misses)
}

#[allow(clippy::too_many_arguments)]
fn characterise_and_write(
    config_path: &Path,
    config: &Config,
    ageing: &AgeingInput,
    corner: &str,
    cells: &[String],
    build: &Path,
    output: &Path,
    run: &str,
    jobs: usize,
) -> Result<Vec<String>> {
    let corner_config = config.corner(corner)?;
    let started = std::time::Instant::now();
    let cpu_before = cpu_seconds();
    let results = characterise::characterise_corner(corner_config, ageing, cells, build, run, jobs)?;
    let mut failures = Vec::new();
    for result in results {
        match result {
            Ok(result) => {
                let path = characterise::save(&result, build)?;
                println!("{}: {} sweeps, results in {}", result.cell, result.sweeps.len(), path.display());
            }
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    println!(
        "{corner}: {:.0} s wall, {:.0} s CPU of ngspice and scaledlib",
        started.elapsed().as_secs_f64(),
        cpu_seconds() - cpu_before
    );
    let mut misses = write_corner(config_path, config, corner, cells, build, output, run)?;
    misses.extend(failures);
    if corner_config.is_aged() {
        write_ageing_report(config, corner, cells, build)?;
    }
    Ok(misses)
}

/// The aged report of a corner, when its base corner's results are in the same build folder.
fn write_ageing_report(config: &Config, corner: &str, cells: &[String], build: &Path) -> Result<()> {
    let corner = config.corner(corner)?;
    let base = corner.kit_corner();
    let mut pairs = Vec::new();
    for cell in cells {
        let (Ok(fresh), Ok(aged)) = (characterise::load(build, base, cell), characterise::load(build, &corner.name, cell)) else {
            println!("no ageing report for {cell} at {}: the results of {base} or of the aged corner are missing", corner.name);
            continue;
        };
        pairs.push((fresh, aged));
    }
    if pairs.is_empty() {
        return Ok(());
    }
    let text = scaledlib::report::ageing_report(&corner.name, &pairs)?;
    let dir = build.join("report");
    std::fs::create_dir_all(&dir)?;
    let path = dir.join(format!("ageing.{}.md", corner.name));
    std::fs::write(&path, text)?;
    println!("wrote {}", path.display());
    Ok(())
}

/// Writes the aged subcircuits of an aged corner.
fn write_netlists(config: &Config, corner: &str, cells: &[String], build: &Path, ageing: &AgeingInput) -> Result<()> {
    let corner = config.corner(corner)?;
    if !corner.is_aged() {
        bail!("corner {} is not aged, and its decks include the kit's subcircuits", corner.name);
    }
    let dir = characterise::aged_netlist_dir(build, &corner.name);
    let spice = scaledlib::config::kit_spice()?;
    let kit_text = std::fs::read_to_string(&spice).with_context(|| format!("cannot read {}", spice.display()))?;
    println!("| cell | device | gate | alpha | shift (mV) |\n|---|---|---|---|---|");
    for cell in cells {
        let subckt = scaledlib::cell::read_subckt(&kit_text, cell)?;
        let model = scaledlib::cell::CellModel::from_subckt(subckt)?;
        let (record, path) = scaledlib::ageing::write_aged_netlist(&model, &kit_text, corner, ageing, &dir)?;
        for device in &record.devices {
            println!("| {cell} | {} | {} | {} | {:.2} |", device.device, device.gate, device.alpha, device.shift_mv);
        }
        eprintln!("wrote {}", path.display());
    }
    Ok(())
}

/// CPU time of this process and its finished children, from /proc.
fn cpu_seconds() -> f64 {
    let Ok(stat) = std::fs::read_to_string("/proc/self/stat") else { return f64::NAN };
    let Some(rest) = stat.rsplit_once(')').map(|(_, r)| r) else { return f64::NAN };
    let fields: Vec<&str> = rest.split_whitespace().collect();
    let ticks: f64 = [11, 12, 13, 14].iter().filter_map(|&k| fields.get(k)?.parse::<f64>().ok()).sum();
    ticks / 100.0
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    match cli.command {
        Command::Characterise { corner, common, jobs } => {
            let config = Config::load(&common.config)?;
            let cells = cells_of(&config, &common, &corner)?;
            let ageing = common.ageing.load()?;
            let output = library_path(&common.build.join("lib"), &corner);
            let misses = characterise_and_write(&common.config, &config, &ageing, &corner, &cells, &common.build, &output, &common.run, jobs)?;
            if !misses.is_empty() {
                bail!("{} cells left out at {corner}", misses.len());
            }
        }
        Command::Write { corner, common, output } => {
            let config = Config::load(&common.config)?;
            let cells = cells_of(&config, &common, &corner)?;
            let output = output.unwrap_or_else(|| library_path(&common.build.join("lib"), &corner));
            write_corner(&common.config, &config, &corner, &cells, &common.build, &output, &common.run)?;
        }
        Command::Netlist { corner, common } => {
            let config = Config::load(&common.config)?;
            let cells = cells_of(&config, &common, &corner)?;
            write_netlists(&config, &corner, &cells, &common.build, &common.ageing.load()?)?;
        }
        Command::Run { config_file, build, lib, run, jobs, ageing } => {
            let config = Config::load(&config_file)?;
            let ageing = ageing.load()?;
            let mut all = Vec::new();
            for corner in &config.corners {
                let output = library_path(&lib, &corner.name);
                all.extend(characterise_and_write(&config_file, &config, &ageing, &corner.name, config.cells_at(corner), &build, &output, &run, jobs)?);
            }
            std::fs::write(build.join("report").join("misses.txt"), all.iter().map(|m| format!("{m}\n")).collect::<String>())?;
            for miss in &all {
                println!("left out: {miss}");
            }
        }
        Command::KitMedian { corner, lib, common } => {
            let config = Config::load(&common.config)?;
            let corner = config.corner(&corner)?;
            let ours = scaledlib::liberty::parse_file(&lib)?;
            let kit = scaledlib::liberty::parse_file(&corner.kit_liberty()?)?;
            let classes = scaledlib::report::kit_class_errors(&ours, &kit)?;
            println!("# Median error against the kit at {}\n", corner.name);
            println!(
                "Generated by `scaledlib kit-median --corner {} --lib {}`; do not edit. Each error is |ours - kit| / |kit| at a grid point of the kit's table of the same cell, arc and table, with our table interpolated there. A disable delay is divided by |kit| or {} ps, whichever is larger, because the kit's 1 to Z delays cross zero at the large slews, and a disable arc's transitions are the scalar 0 in both.\n",
                corner.name,
                lib.display(),
                scaledlib::report::DISABLE_FLOOR_NS * 1e3
            );
            println!("| arc class | points | median error (%) |\n|---|---|---|");
            for class in &classes {
                println!("| {} | {} | {:.2} |", class.class, class.errors_pct.len(), class.median_pct());
            }
        }
        Command::Histograms { signoff, out, run } => {
            for corner in scaledlib::histogram::write_histograms(&signoff, &out, &run)? {
                println!("{}", corner.line());
                println!("wrote {}", out.join(format!("histogram.{}.svg", corner.name)).display());
                println!("wrote {}", out.join(format!("histogram.{}.md", corner.name)).display());
            }
        }
        Command::Subset { lib, cells, output } => {
            let cells = cell_set_or(cells);
            let library = scaledlib::liberty::parse_file(&lib)?;
            let subset = scaledlib::liberty::subset(&library, &cells)?;
            let header = format!("/* subset of {} to {} cells, written by scaledlib {} */\n", lib.display(), cells.len(), env!("CARGO_PKG_VERSION"));
            std::fs::write(&output, format!("{header}{}", scaledlib::liberty::write_library(&subset)))
                .with_context(|| format!("cannot write {}", output.display()))?;
            println!("wrote {} with {} cells", output.display(), cells.len());
        }
        Command::Roundtrip { libs, cells, keep } => {
            let cells = cell_set_or(cells);
            let mut failed = Vec::new();
            println!("| file | cells | read (MB) | parse (s) | result |\n|---|---|---|---|---|");
            for lib in &libs {
                match round_trip_file(lib, &cells, keep.as_deref()) {
                    Ok(line) => println!("{line}"),
                    Err(error) => {
                        println!("| {} | | | | fail |", lib.display());
                        eprintln!("{}: {error:#}", lib.display());
                        failed.push(lib.display().to_string());
                    }
                }
            }
            if !failed.is_empty() {
                bail!("the round trip fails on {} of {} files: {}", failed.len(), libs.len(), failed.join(", "));
            }
        }
        Command::Parse { lib, repeat } => {
            let size = std::fs::metadata(&lib).with_context(|| format!("cannot read Liberty file {}", lib.display()))?.len();
            let mut seconds = Vec::new();
            for _ in 0..repeat {
                let started = std::time::Instant::now();
                let library = scaledlib::liberty::parse_file(&lib)?;
                seconds.push(started.elapsed().as_secs_f64());
                drop(library);
            }
            seconds.sort_by(f64::total_cmp);
            let median = if seconds.len() % 2 == 1 {
                seconds[seconds.len() / 2]
            } else {
                (seconds[seconds.len() / 2 - 1] + seconds[seconds.len() / 2]) / 2.0
            };

            // peak resident size of this process, in kB
            let status = std::fs::read_to_string("/proc/self/status").context("cannot read /proc/self/status")?;
            let peak_kb: f64 = status
                .lines()
                .find_map(|line| line.strip_prefix("VmHWM:"))
                .and_then(|rest| rest.trim().strip_suffix("kB"))
                .and_then(|number| number.trim().parse().ok())
                .context("/proc/self/status has no VmHWM line in kB")?;
            println!("| file | size (MB) | parses | median (s) | VmHWM (MB) |\n|---|---|---|---|---|");
            println!("| {} | {:.1} | {repeat} | {median:.6} | {:.1} |", lib.display(), size as f64 / 1e6, peak_kb * 1024.0 / 1e6);
        }
        Command::Check { check } => run_check(check)?,
        Command::Study { study: Study::Disable { corner, cells, config, build, testbenches, jobs } } => {
            use scaledlib::characterise::disable;
            for cell in &cells {
                if !scaledlib::config::CELL_SET.contains(&cell.as_str()) {
                    bail!("{cell} is not in the cell set");
                }
            }
            let config = Config::load(&config)?;
            let corner = config.corner(&corner)?;
            let study = disable::study(corner, &cells, &disable::STUDY_VARIANTS, &build, jobs)?;
            println!("{}", study.table());
            let picked = study.picked()?;
            let product = disable::Convention::default();
            println!("picked here: {} times the on-resistance, {}% of VDD", picked.multiple, picked.threshold_pct);
            println!("second simulation at the convention of every run: {} times, {}% of VDD\n", product.multiple, product.threshold_pct);
            let mut missed = Vec::new();
            for cell in &cells {
                let report = study.second_simulation(cell, &product, &testbenches.join(format!("{cell}.sp")))?;
                println!("{}", report.table());
                if !report.passed() {
                    missed.push(cell.clone());
                }
            }
            if !missed.is_empty() {
                bail!("the second simulation of the disable delay misses on {}", missed.join(", "));
            }
        }
    }
    Ok(())
}

fn run_check(check: Check) -> Result<()> {
    match check {
        Check::FixedPoints(args) => scaledlib::checks::fixed_points::run(args),
        Check::Path(args) => scaledlib::checks::path::run(args),
        Check::Capacitance(args) => scaledlib::checks::capacitance::run(args),
        Check::Disable(args) => scaledlib::checks::disable::run(args),
        Check::ThreeState(args) => scaledlib::checks::threestate::run(args),
        Check::AgedReference(args) => scaledlib::checks::aged_reference::run(args),
        Check::AgedNetlists(args) => scaledlib::checks::aged::run_netlists(args),
        Check::AgeingDirection(args) => scaledlib::checks::aged::run_direction(args),
        Check::RoundtripArrivals(args) => scaledlib::checks::roundtrip::run(args),
        Check::Map(args) => scaledlib::checks::map::run(args),
        Check::Pending(args) => scaledlib::checks::pending::run(args),
        Check::Reports(args) => scaledlib::checks::reports::run(args),
    }
}
