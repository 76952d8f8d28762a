use anyhow::Result;
use clap::{Parser, Subcommand};
use std::path::PathBuf;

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
        /// write each subcircuit under the cell's name in a merged library, CELL_SUFFIX (sky130_fd_sc_hd__einvn_1_nbti10y_sp50 at tt_025C_1v80_nbti10y_sp50), into BUILD/netlist/CORNER/merged/CELL_SUFFIX.sp instead, so that one deck can hold the kit's cells and their aged copies
        #[arg(long)]
        merged_names: bool,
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
        /// folder of the written libraries, default BUILD/lib; lib/ holds the committed ones, which `make libs` alone writes
        #[arg(long)]
        lib: Option<PathBuf>,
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
    /// cells of several libraries in one under the first library's header; the cells of LIB:SUFFIX are renamed CELL_SUFFIX and marked dont_use; refused when units, nominal conditions, thresholds or slew derate differ
    Merge {
        /// Liberty files, each LIB or LIB:SUFFIX
        #[arg(required = true, value_name = "LIB[:SUFFIX]")]
        libs: Vec<String>,
        /// Liberty file to write, whose stem names the library
        #[arg(short, long)]
        output: PathBuf,
    },
    /// rename one pin of one cell, with every reference to it in that cell
    RenamePin {
        /// Liberty file to read
        lib: PathBuf,
        /// cell holding the pin, by full name
        #[arg(long)]
        cell: String,
        /// present name of the pin
        #[arg(long)]
        from: String,
        /// new name of the pin
        #[arg(long)]
        to: String,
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
    /// studies: the disable measurement convention, and the NBTI delay increase of simple gates beside the reference slides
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
    /// NBTI delay increase of inv_1, nand2_1, nand3_1, nor2_1 and nor3_1 at the study's aged corners, beside the reference slides' gate table; passes or fails nothing
    NbtiGates {
        /// study configuration: gates and aged corners
        #[arg(long, default_value = "config/nbti_gates.toml")]
        config: PathBuf,
        /// folder of the study's run folders, under study/nbti_gates
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// name of the run, written into the results file
        #[arg(long, default_value = "local")]
        run: String,
        /// ageing table: dVt_ref per stress temperature and VDD
        #[arg(long, default_value = "config/ageing.toml")]
        ageing: PathBuf,
        /// results file; default: BUILD/study/nbti_gates.md
        #[arg(long)]
        out: Option<PathBuf>,
        #[command(flatten)]
        jobs: Jobs,
    },
}

#[derive(Subcommand)]
enum Check {
    /// every table of a written Liberty meets its fixed points within 5% or 2 ps
    FixedPoints(scaledlib::checks::fixed_points::Args),
    /// OpenSTA arrival through the five-stage path of tests/cases/paths against ngspice, within 10%, on the aged subcircuits at an aged corner; --report writes a stamped report
    Path(scaledlib::checks::path::Args),
    /// a path of fresh and aged cells of a merged library, and the same path all fresh, in OpenSTA against ngspice with the aged subcircuits under their merged names: each arrival within 10%, and the change that ageing makes within a quarter of ngspice's change; --report writes a stamped report
    MixedPath(scaledlib::checks::mixed_path::Args),
    /// every pin's capacitance in a library against RC charging at each side state, within 10%, into one report per corner
    Capacitance(scaledlib::checks::capacitance::Args),
    /// disable delay of every three-state cell's results against a hand-written testbench, within 5% or 2 ps, into one report per corner
    Disable(scaledlib::checks::disable::Args),
    /// three-state output tables of every three-state cell in a library against a hand-written testbench, within 5% or 2 ps, into one report per corner
    ThreeState(scaledlib::checks::threestate::Args),
    /// every delay and transition table of a library at the middle of each load interval, at the middle of its last and its middle slew interval, against direct runs, within 5% or 2 ps, into one report per corner
    Midpoints(scaledlib::checks::midpoints::Args),
    /// aged einvn_1 at its fixed points, from the sweep and from the netlist writer, against a hand-written aged subcircuit, within 0.5%
    AgedReference(scaledlib::checks::aged_reference::Args),
    /// every written aged subcircuit against the hand calculation of its shifts, within 0.1 mV
    AgedNetlists(scaledlib::checks::aged::NetlistArgs),
    /// on each cell given, the rising delay of an aged arc grows, and more than the falling one, at every grid point; --report writes the report of the corner
    AgeingDirection(scaledlib::checks::aged::DirectionArgs),
    /// OpenSTA arrivals on tests/cases/roundtrip with each Liberty file as shipped and after the round trip to the cell set, equal to the last printed digit
    RoundtripArrivals(scaledlib::checks::roundtrip::Args),
    /// every Liberty file maps tests/cases/map/bus.v in Yosys, with abc or with the gate map where abc refuses it
    Map(scaledlib::checks::map::Args),
    /// a merged set against its source libraries, cell by cell and in its header, and read by OpenSTA and Yosys with no warning; --report writes a stamped report
    Merged(scaledlib::checks::merged::Args),
    /// signoff/pending holds no accuracy check
    Pending(scaledlib::checks::pending::Args),
    /// every three-state, disable, capacitance and timed path report names the present sha256 of its library, passes and judges every cell of its kind, and every library's nbti_ attributes match its corner
    Reports(scaledlib::checks::reports::Args),
}

fn cell_set_or(cells: Vec<String>) -> Vec<String> {
    if cells.is_empty() { scaledlib::config::CELL_SET.iter().map(|cell| cell.to_string()).collect() } else { cells }
}

fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2).min(flow::MAX_JOBS)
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
        Command::Netlist { corner, setup, ageing, merged_names } => {
            flow::netlist(&setup.config, &setup.build, &corner, &setup.cells, &ageing.load()?, merged_names)?
        }
        Command::Run { config_file, build, lib, run, jobs, ageing } => {
            let settings = flow::Settings { config_path: &config_file, build: &build, run: &run, jobs: jobs.count };
            let lib = lib.unwrap_or_else(|| build.join("lib"));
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
        Command::Merge { libs, output } => {
            let count = scaledlib::liberty::merge_files(&libs, &output)?;
            println!("wrote {} with {count} cells", output.display());
        }
        Command::RenamePin { lib, cell, from, to, output } => {
            let library = scaledlib::liberty::parse_file(&lib)?;
            let renamed = scaledlib::liberty::rename_pin_counted(&library, &cell, &from, &to).map_err(|error| error.context(format!("in {}", lib.display())))?;
            let header = format!("/* pin {from} of cell {cell} of {} renamed to {to}, written by scaledlib {} */\n", lib.display(), env!("CARGO_PKG_VERSION"));
            scaledlib::output::write_atomic(&output, format!("{header}{}", scaledlib::liberty::write_library(&renamed.library)))?;
            print!("{}", renamed.summary());
            println!("wrote {} with pin {from} of {cell} renamed to {to}", output.display());
        }
        Command::Roundtrip { libs, cells, keep } => scaledlib::report::round_trip_files(&libs, &cell_set_or(cells), keep.as_deref())?,
        Command::Parse { lib, repeat } => println!("{}", scaledlib::report::parse_timing(&lib, repeat)?),
        Command::Check { check } => run_check(check)?,
        Command::Study { study: Study::Disable { corner, cells, config, build, testbenches, jobs } } => {
            let config = Config::load(&config)?;
            characterise::disable::study_and_second_simulation(config.corner(&corner)?, &cells, &build, &testbenches, jobs.count)?;
        }
        Command::Study { study: Study::NbtiGates { config, build, run, ageing, out, jobs } } => {
            let out = out.unwrap_or_else(|| build.join("study").join("nbti_gates.md"));
            let settings = scaledlib::study::nbti_gates::Settings { config_path: &config, build: &build, run: &run, jobs: jobs.count };
            let study = scaledlib::study::nbti_gates::run(&settings, &ageing, &out)?;
            print!("{}", study.markdown());
            println!("wrote {}", out.display());
        }
    }
    Ok(())
}

fn run_check(check: Check) -> Result<()> {
    match check {
        Check::FixedPoints(args) => scaledlib::checks::fixed_points::run(args),
        Check::Path(args) => scaledlib::checks::path::run(args),
        Check::MixedPath(args) => scaledlib::checks::mixed_path::run(args),
        Check::Capacitance(args) => scaledlib::checks::capacitance::run(args),
        Check::Disable(args) => scaledlib::checks::disable::run(args),
        Check::ThreeState(args) => scaledlib::checks::threestate::run(args),
        Check::Midpoints(args) => scaledlib::checks::midpoints::run(args),
        Check::AgedReference(args) => scaledlib::checks::aged_reference::run(args),
        Check::AgedNetlists(args) => scaledlib::checks::aged::run_netlists(args),
        Check::AgeingDirection(args) => scaledlib::checks::aged::run_direction(args),
        Check::RoundtripArrivals(args) => scaledlib::checks::roundtrip::run(args),
        Check::Map(args) => scaledlib::checks::map::run(args),
        Check::Merged(args) => scaledlib::checks::merged::run(args),
        Check::Pending(args) => scaledlib::checks::pending::run(args),
        Check::Reports(args) => scaledlib::checks::reports::run(args),
    }
}
