use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};

use scaledlib::ageing::AgeingInput;
use scaledlib::characterise::{self, flow};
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
    /// override one row of the ageing table for this run (100,1.80=60); dVt_ref must be above 0 and at most 200 mV
    #[arg(long, value_name = "TEMP,VDD=MILLIVOLTS")]
    k: Option<String>,
}

impl AgeingArgs {
    fn load(&self) -> Result<AgeingInput> {
        AgeingInput::load(&self.table, self.k.as_deref())
    }
}

/// Configuration, build folder and cells of a corner command.
#[derive(clap::Args)]
struct Setup {
    /// configuration: cells and corners
    #[arg(long, default_value = "config/sky130hd.toml")]
    config: PathBuf,
    /// folder of results, run folders, reports and aged subcircuits
    #[arg(long, default_value = "build")]
    build: PathBuf,
    /// cells to take, by full name; default: every configured cell
    #[arg(long, value_delimiter = ',')]
    cells: Vec<String>,
}

#[derive(clap::Args)]
struct Jobs {
    /// ngspice runs at once, each on one thread, from 1 to 64; default: the number of cores
    #[arg(
        long = "jobs",
        value_name = "N",
        default_value_t = default_jobs(),
        value_parser = clap::builder::RangedU64ValueParser::<usize>::new().range(1..=flow::MAX_JOBS as u64)
    )]
    count: usize,
}

#[derive(Subcommand)]
enum Command {
    /// characterise one corner and write its library under the build folder
    Characterise {
        /// corner of the configuration
        #[arg(long)]
        corner: String,
        #[command(flatten)]
        setup: Setup,
        /// name of the run, written into results and library headers
        #[arg(long, default_value = "local")]
        run: String,
        #[command(flatten)]
        ageing: AgeingArgs,
        #[command(flatten)]
        jobs: Jobs,
    },
    /// write the aged subcircuit of every cell of an aged corner into BUILD/netlist/CORNER/
    Netlist {
        /// aged corner of the configuration
        #[arg(long)]
        corner: String,
        #[command(flatten)]
        setup: Setup,
        #[command(flatten)]
        ageing: AgeingArgs,
    },
    /// write a corner's Liberty from its results alone, with the run named in them
    Write {
        /// corner of the configuration
        #[arg(long)]
        corner: String,
        #[command(flatten)]
        setup: Setup,
        /// Liberty file to write; default: BUILD/lib/scaledlib_hd__CORNER.lib
        #[arg(short, long)]
        output: Option<PathBuf>,
    },
    /// characterise every configured corner, then write every library into LIB when no cell failed to simulate
    Run {
        /// configuration: cells and corners
        #[arg(default_value = "config/sky130hd.toml")]
        config_file: PathBuf,
        /// folder of results, run folders, reports and aged subcircuits
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// folder of the written libraries
        #[arg(long, default_value = "lib")]
        lib: PathBuf,
        /// name of the run, written into results and library headers
        #[arg(long, default_value = "local")]
        run: String,
        #[command(flatten)]
        jobs: Jobs,
        #[command(flatten)]
        ageing: AgeingArgs,
    },
    /// median error of a written library against the kit's tables of its base corner, per arc class
    KitMedian {
        /// corner of the configuration
        #[arg(long)]
        corner: String,
        /// written Liberty file of that corner
        #[arg(long)]
        lib: PathBuf,
        /// configuration: cells and corners
        #[arg(long, default_value = "config/sky130hd.toml")]
        config: PathBuf,
    },
    /// histograms of the error against the kit per arc class, from signoff's reference files, checked against its medians
    Histograms {
        /// signoff's output folder of the fresh configuration
        #[arg(long, default_value = "build/signoff/fresh")]
        signoff: PathBuf,
        /// folder of the written histograms
        #[arg(long, default_value = "doc/results")]
        out: PathBuf,
        /// name of the run, written into each file
        #[arg(long)]
        run: String,
    },
    /// keep only the named cells of a Liberty file
    Subset {
        /// Liberty file to read
        lib: PathBuf,
        /// cells to keep, by full name; default: the cell set
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// Liberty file to write
        #[arg(short, long)]
        output: PathBuf,
    },
    /// parse, subset, write and parse again each file, and compare the trees
    Roundtrip {
        /// Liberty files to take through the round trip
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
        /// Liberty file to parse
        lib: PathBuf,
        /// number of parses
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
        /// fresh corner of the configuration
        #[arg(long)]
        corner: String,
        /// three-state cells, by full name
        #[arg(long, value_delimiter = ',', required = true)]
        cells: Vec<String>,
        /// configuration: cells and corners
        #[arg(long, default_value = "config/sky130hd.toml")]
        config: PathBuf,
        /// folder of the study's run folders, under study/disable/CORNER
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// folder of the hand-written testbenches, one CELL.sp per cell
        #[arg(long, default_value = "tests/cases/disable")]
        testbenches: PathBuf,
        #[command(flatten)]
        jobs: Jobs,
    },
}

#[derive(Subcommand)]
enum Check {
    /// every table of a written Liberty meets its fixed points within 5% or 2 ps
    FixedPoints {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        lib: PathBuf,
        #[command(flatten)]
        common: Common,
    },
    /// OpenSTA arrival through tests/cases/paths against ngspice, within 10%
    Path {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        lib: PathBuf,
        /// folder of the aged subcircuits of an aged corner; default BUILD/netlist/CORNER
        #[arg(long)]
        netlists: Option<PathBuf>,
        #[command(flatten)]
        common: Common,
    },
    /// pin capacitance against a second simulation by RC charging, within 10%
    Capacitance {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        lib: PathBuf,
        #[arg(long)]
        cell: String,
        #[arg(long)]
        pin: String,
        /// one side state of the other inputs, as PIN=0,PIN=1; may be given once per state
        #[arg(long)]
        side: Vec<String>,
        #[command(flatten)]
        common: Common,
    },
    /// disable delay of every three-state cell's results against a hand-written testbench, within 5% or 2 ps
    Disable {
        #[arg(long)]
        corner: String,
        /// folder of the hand-written testbenches, one CELL.sp per cell
        #[arg(long, default_value = "tests/cases/disable")]
        testbenches: PathBuf,
        #[command(flatten)]
        common: Common,
    },
    /// three-state output tables against a hand-written testbench, within 5% or 2 ps
    ThreeState {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        lib: PathBuf,
        #[arg(long)]
        cell: String,
        /// default: tests/cases/threestate/CELL.sp
        #[arg(long)]
        testbench: Option<PathBuf>,
        /// the cell's aged subcircuit, needed at an aged corner and refused at a fresh one
        #[arg(long)]
        netlist: Option<PathBuf>,
        #[command(flatten)]
        common: Common,
    },
    /// aged einvn_1 at its fixed points, from the sweep and from the netlist writer, against a hand-written aged subcircuit, within 0.5%
    AgedReference {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        /// default: tests/cases/threestate/CELL.sp
        #[arg(long)]
        testbench: Option<PathBuf>,
        /// default: tests/cases/aged/CORNER/CELL.sp
        #[arg(long)]
        reference: Option<PathBuf>,
        /// default: BUILD/netlist/CORNER/CELL.sp
        #[arg(long)]
        written: Option<PathBuf>,
        #[command(flatten)]
        common: Common,
    },
    /// every written aged subcircuit against the hand calculation of its shifts, within 0.1 mV
    AgedNetlists {
        /// aged corner; may be given once per corner
        #[arg(long = "corner", required = true)]
        corners: Vec<String>,
        #[arg(long, default_value = "tests/cases/aged/shifts.toml")]
        shifts: PathBuf,
        #[command(flatten)]
        common: Common,
    },
    /// the rising delay of an aged arc grows, and more than the falling one, at every grid point
    AgeingDirection {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: String,
        #[arg(long)]
        pin: String,
        #[command(flatten)]
        common: Common,
    },
    /// OpenSTA arrivals on tests/cases/roundtrip with each Liberty file as shipped and after the round trip to the cell set, equal to the last printed digit
    RoundtripArrivals {
        #[arg(required = true)]
        libs: Vec<PathBuf>,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// every Liberty file maps tests/cases/map/bus.v in Yosys, with abc or with the gate map where abc refuses it
    Map {
        #[arg(long = "lib", required = true)]
        libs: Vec<PathBuf>,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// signoff/pending holds no accuracy check
    Pending {
        #[arg(default_value = "signoff/pending")]
        file: PathBuf,
    },
}

fn cell_set_or(cells: Vec<String>) -> Vec<String> {
    if cells.is_empty() { scaledlib::config::CELL_SET.iter().map(|cell| cell.to_string()).collect() } else { cells }
}

fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2).min(flow::MAX_JOBS)
}

fn cells_of(config: &Config, common: &Common, corner: &str) -> Result<Vec<String>> {
    flow::chosen_cells(config, corner, &common.cells)
}

fn main() -> Result<()> {
    // a closed pipe ends the program silently, as it ends other Unix tools, instead of a panic in println
    unsafe {
        libc::signal(libc::SIGPIPE, libc::SIG_DFL);
    }

    let cli = Cli::parse();
    match cli.command {
        Command::Characterise { corner, setup, run, ageing, jobs } => {
            let settings = flow::Settings { config_path: &setup.config, build: &setup.build, run: &run, jobs: jobs.count };
            flow::characterise(&settings, &corner, &setup.cells, &ageing.load()?)?;
        }
        Command::Write { corner, setup, output } => flow::write(&setup.config, &setup.build, &corner, &setup.cells, output)?,
        Command::Netlist { corner, setup, ageing } => flow::netlist(&setup.config, &setup.build, &corner, &setup.cells, &ageing.load()?)?,
        Command::Run { config_file, build, lib, run, jobs, ageing } => {
            let settings = flow::Settings { config_path: &config_file, build: &build, run: &run, jobs: jobs.count };
            flow::run(&settings, &lib, &ageing.load()?)?;
        }
        Command::KitMedian { corner, lib, config } => {
            let config = Config::load(&config)?;
            print!("{}", scaledlib::report::kit_median(config.corner(&corner)?, &lib)?);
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
            scaledlib::output::write_atomic(&output, format!("{header}{}", scaledlib::liberty::write_library(&subset)))?;
            println!("wrote {} with {} cells", output.display(), cells.len());
        }
        Command::Roundtrip { libs, cells, keep } => scaledlib::report::round_trip_files(&libs, &cell_set_or(cells), keep.as_deref())?,
        Command::Parse { lib, repeat } => println!("{}", scaledlib::report::parse_timing(&lib, repeat)?),
        Command::Check { check } => run_check(check)?,
        Command::Study { study: Study::Disable { corner, cells, config, build, testbenches, jobs } } => {
            let config = Config::load(&config)?;
            characterise::disable::study_and_second_simulation(config.corner(&corner)?, &cells, &build, &testbenches, jobs.count)?;
        }
    }
    Ok(())
}

fn run_check(check: Check) -> Result<()> {
    match check {
        Check::FixedPoints { corner, lib, common } => {
            let config = Config::load(&common.config)?;
            let cells = cells_of(&config, &common, &corner)?;
            let corner = config.corner(&corner)?;
            let reports = scaledlib::checks::fixed_points::check_fixed_points(corner, &lib, &common.build, &cells)?;
            let mut failed = Vec::new();
            for report in &reports {
                println!("{}", report.line());
                if !report.passed() {
                    failed.push(report.cell.clone());
                }
            }
            if !failed.is_empty() {
                bail!("fixed points of {} missed by {}", lib.display(), failed.join(", "));
            }
        }
        Check::Path { corner, lib, netlists, common } => {
            let config = Config::load(&common.config)?;
            let corner = config.corner(&corner)?;
            let netlists = match (corner.is_aged(), netlists) {
                (true, None) => Some(characterise::aged_netlist_dir(&common.build, &corner.name)),
                (_, given) => given,
            };
            let run_dir = common.build.join("checks").join("path").join(&corner.name);
            let report = scaledlib::checks::path::timed_path(corner, &lib, netlists.as_deref(), &run_dir)?;
            println!("{}", report.table());
            if !report.passed() {
                bail!("timed path at {} misses by {:.2}% (bound {}%)", corner.name, report.worst_pct, report.bound_pct);
            }
        }
        Check::Capacitance { corner, lib, cell, pin, side, common } => {
            let config = Config::load(&common.config)?;
            let corner = config.corner(&corner)?;
            let mut states = Vec::new();
            for state in &side {
                let mut levels = Vec::new();
                for entry in state.split(',') {
                    let (name, value) = entry.split_once('=').with_context(|| format!("side state '{entry}' is not PIN=0 or PIN=1"))?;
                    let high = match value {
                        "0" => false,
                        "1" => true,
                        _ => bail!("side state '{entry}' is not PIN=0 or PIN=1"),
                    };
                    levels.push((name.to_string(), high));
                }
                states.push(levels);
            }
            if states.is_empty() {
                states.push(Vec::new());
            }
            let dir = common.build.join("checks").join("capacitance").join(&corner.name).join(&cell);
            let report = scaledlib::checks::capacitance::capacitance_by_rc(corner, &lib, &cell, &pin, &states, &dir)?;
            println!("{}", report.table());
            if !report.passed() {
                bail!("capacitance of {cell} {pin} misses by {:.2}% (bound {}%)", report.worst_pct, report.bound_pct);
            }
        }
        Check::Disable { corner, testbenches, common } => {
            let config = Config::load(&common.config)?;
            let cells = cells_of(&config, &common, &corner)?;
            let corner = config.corner(&corner)?;
            println!("# Second simulation of the disable delay at {}\n", corner.name);
            println!(
                "Generated by `scaledlib check disable --corner {} --build {}`; do not edit. Each cell's disable runs at their smallest slew against the hand-written testbench in {}, within 5% or 2 ps.\n",
                corner.name,
                common.build.display(),
                testbenches.display()
            );
            let mut missed = Vec::new();
            let mut judged = 0;
            for cell in &cells {
                let result = scaledlib::characterise::load(&common.build, &corner.name, cell)?;
                if result.three_state.is_none() {
                    continue;
                }
                let testbench = testbenches.join(format!("{cell}.sp"));
                let report = scaledlib::characterise::disable::check_results(&result, corner, &common.build, &testbench)?;
                println!("{}", report.table());
                judged += 1;
                if !report.passed() {
                    missed.push(cell.clone());
                }
            }
            if judged == 0 {
                bail!("no three-state cell among {} at {}", cells.join(", "), corner.name);
            }
            if !missed.is_empty() {
                bail!("the second simulation of the disable delay misses on {} at {}", missed.join(", "), corner.name);
            }
        }
        Check::ThreeState { corner, lib, cell, testbench, netlist, common } => {
            let config = Config::load(&common.config)?;
            let corner = config.corner(&corner)?;
            let testbench = testbench.unwrap_or_else(|| Path::new("tests/cases/threestate").join(format!("{cell}.sp")));
            let dir = common.build.join("checks").join("three-state").join(&corner.name).join(&cell);
            let report = scaledlib::checks::threestate::three_state_tables(corner, &lib, &cell, &testbench, netlist.as_deref(), &dir)?;
            println!("{}", report.table());
            if !report.passed() {
                bail!("three-state tables of {cell} at {} miss: {}", corner.name, report.describe_worst());
            }
        }
        Check::AgedNetlists { corners, shifts, common } => {
            let config = Config::load(&common.config)?;
            let cells = cells_of(&config, &common, corners.first().context("no corner is given")?)?;
            for corner in &corners {
                if !config.corner(corner)?.is_aged() {
                    bail!("corner {corner} is not aged");
                }
            }
            let report = scaledlib::checks::aged::aged_netlists(&common.build.join("netlist"), &corners, &cells, &shifts)?;
            println!("{}", report.table());
            if !report.passed() {
                for failure in report.failures() {
                    println!("{failure}");
                }
                bail!("aged netlists miss the hand calculation of {}", shifts.display());
            }
        }
        Check::AgeingDirection { corner, cell, pin, common } => {
            let config = Config::load(&common.config)?;
            let aged_corner = config.corner(&corner)?;
            if !aged_corner.is_aged() {
                bail!("corner {corner} is not aged");
            }
            let fresh = characterise::load(&common.build, aged_corner.kit_corner(), &cell)?;
            let aged = characterise::load(&common.build, &corner, &cell)?;
            let report = scaledlib::checks::aged::ageing_direction(&fresh, &aged, &pin)?;
            println!("{}", report.table());
            if !report.passed() {
                bail!("ageing direction of {cell} {pin} at {corner}: {}", report.line());
            }
        }
        Check::AgedReference { corner, cell, testbench, reference, written, common } => {
            let config = Config::load(&common.config)?;
            let corner = config.corner(&corner)?;
            let testbench = testbench.unwrap_or_else(|| Path::new("tests/cases/threestate").join(format!("{cell}.sp")));
            let reference = reference.unwrap_or_else(|| Path::new("tests/cases/aged").join(&corner.name).join(format!("{cell}.sp")));
            let written = written.unwrap_or_else(|| common.build.join("netlist").join(&corner.name).join(format!("{cell}.sp")));
            let result = characterise::load(&common.build, &corner.name, &cell)?;
            let dir = common.build.join("checks").join("aged-reference").join(&corner.name).join(&cell);
            let report = scaledlib::checks::aged_reference::aged_reference(corner, &cell, &result, &testbench, &reference, &written, &dir)?;
            println!("{}", report.table());
            let misses = report.misses();
            for miss in &misses {
                println!("{miss}");
            }
            if !report.passed() {
                bail!("aged reference of {cell} at {}: {} tables miss", corner.name, misses.len());
            }
        }
        Check::RoundtripArrivals { libs, build } => {
            use scaledlib::checks::roundtrip;
            let mut failed = Vec::new();
            println!("{}", roundtrip::SUMMARY_HEADER);
            for lib in &libs {
                let report = roundtrip::corner_dir(&build, lib).and_then(|dir| roundtrip::compare_corner(lib, &dir));
                match report {
                    Ok(report) => {
                        println!("{}", report.line());
                        for row in report.differing() {
                            eprintln!("{}: {} is {} ns from the kit file and {} ns after the round trip", report.file, row.end.label(), row.before, row.after);
                        }
                        if !report.passed() {
                            failed.push(lib.display().to_string());
                        }
                    }
                    Err(error) => {
                        println!("| {} | | | | | fail |", lib.display());
                        eprintln!("{}: {error:#}", lib.display());
                        failed.push(lib.display().to_string());
                    }
                }
            }
            if !failed.is_empty() {
                bail!("arrivals differ or could not be compared on {} of {} files: {}", failed.len(), libs.len(), failed.join(", "));
            }
        }
        Check::Map { libs, build } => scaledlib::checks::map::check_libraries(&libs, &build)?,
        Check::Pending { file } => {
            scaledlib::checks::pending::check_pending(&file)?;
            println!("{}: no accuracy check stands on the list", file.display());
        }
    }
    Ok(())
}
