use std::collections::BTreeMap;
use std::io::BufRead;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

use crate::common;

use common::root;

const BIN: &str = env!("CARGO_BIN_EXE_scaledlib");
const NOR3: &str = "sky130_fd_sc_hd__nor3_1";
const TT: &str = "tt_025C_1v80";
const AGED_TT: &str = "tt_025C_1v80_nbti10y_sp50";

fn scratch(name: &str) -> PathBuf {
    let dir = common::run_dir("run", name);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn scaledlib(args: &[&str], pdk_root: Option<&Path>) -> Output {
    let mut command = Command::new(BIN);
    command.args(args).env("RUST_BACKTRACE", "0");
    if let Some(kit) = pdk_root {
        command.env("PDK_ROOT", kit);
    }
    command.output().expect("scaledlib could not be started")
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

fn path(dir: &Path) -> &str {
    dir.to_str().unwrap()
}

/// A kit folder of the test's own, with the real kit's libs.ref linked in and libs.tech left out.
fn made_up_kit(dir: &Path) -> PathBuf {
    let kit = dir.join("kit");
    std::fs::create_dir_all(kit.join("sky130A")).unwrap();
    let real = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the PDK install"));
    std::os::unix::fs::symlink(real.join("sky130A/libs.ref"), kit.join("sky130A/libs.ref")).unwrap();
    kit
}

/// A library folder that already holds a library of the corner and one other file.
fn seeded_lib(dir: &Path) -> PathBuf {
    let lib = dir.join("lib");
    std::fs::create_dir_all(&lib).unwrap();
    std::fs::write(lib.join(format!("scaledlib_hd__{TT}.lib")), "/* committed library */\nlibrary (\"x\") {\n}\n").unwrap();
    std::fs::write(lib.join("notes.txt"), "kept\n").unwrap();
    lib
}

fn contents(dir: &Path) -> BTreeMap<String, Vec<u8>> {
    std::fs::read_dir(dir)
        .unwrap()
        .map(|entry| {
            let entry = entry.unwrap();
            (entry.file_name().to_string_lossy().into_owned(), std::fs::read(entry.path()).unwrap())
        })
        .collect()
}

fn run_nor3(config: &str, build: &Path, lib: &Path, jobs: &str, kit: Option<&Path>) -> Output {
    let config = root(config);
    scaledlib(&["run", path(&config), "--build", path(build), "--lib", path(lib), "--jobs", jobs], kit)
}

// kit files and outputs before the first simulation

/// `scaledlib run` on nor3_1 at tt with a made-up kit, and the library folder as it was before.
struct KitRun {
    kit: PathBuf,
    lib: PathBuf,
    before: BTreeMap<String, Vec<u8>>,
    build: PathBuf,
    output: Output,
}

fn run_on_made_up_kit(name: &str, models: Option<&Path>) -> KitRun {
    let dir = scratch(name);
    let kit = made_up_kit(&dir);
    if let Some(models) = models {
        let combined = kit.join("sky130A/libs.tech/combined");
        std::fs::create_dir_all(&combined).unwrap();
        std::fs::copy(models, combined.join("sky130.lib.spice")).unwrap();
    }
    let lib = seeded_lib(&dir);
    let before = contents(&lib);
    let build = dir.join("build");
    let output = run_nor3("tests/cases/run/nor3_1.toml", &build, &lib, "2", Some(&kit));
    assert!(!output.status.success(), "{}", text(&output.stderr));
    KitRun { kit, lib, before, build, output }
}

#[test]
fn missing_model_library_stops_the_run_before_any_simulation() {
    let run = run_on_made_up_kit("missing-models", None);
    let stderr = text(&run.output.stderr);
    let models = run.kit.join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(stderr.contains(path(&models)), "{stderr}");
    assert_eq!(contents(&run.lib), run.before);
    assert!(!run.build.join("runs").exists(), "a run folder was made");
}

#[test]
fn garbled_model_library_fails_the_sweep_and_writes_no_library() {
    let run = run_on_made_up_kit("garbled-models", Some(&root("tests/cases/run/garbled_models.lib.spice")));
    let stderr = text(&run.output.stderr);
    let build = &run.build;

    // the summary names the cell, its corner and a deck in the cell's run folder
    let summary = stderr.split("no library was written").nth(1).unwrap_or_else(|| panic!("no summary:\n{stderr}"));
    let line = summary.lines().find(|line| line.contains(NOR3)).unwrap_or_else(|| panic!("{NOR3} is not named:\n{summary}"));
    assert!(line.contains(&format!("{NOR3} at {TT}")), "{line}");
    let runs = build.join("runs").join(TT).join(NOR3);
    assert!(line.contains(path(&runs)) && line.contains(".sp"), "{line}");

    assert_eq!(contents(&run.lib), run.before);
    assert!(!build.join("results").join(TT).join(format!("{NOR3}.json")).exists());
    assert!(!build.join("report").join(format!("fixed_points.{TT}.md")).exists());
}

#[test]
fn output_folder_below_a_regular_file_is_refused_before_any_run_folder() {
    let dir = scratch("blocked-output");
    let file = dir.join("plain");
    std::fs::write(&file, "a regular file\n").unwrap();

    // the library folder
    let build = dir.join("build");
    let blocked = file.join("lib");
    let output = run_nor3("tests/cases/run/nor3_1.toml", &build, &blocked, "2", None);
    let stderr = text(&output.stderr);
    assert!(!output.status.success(), "{stderr}");
    assert!(stderr.contains(path(&blocked)), "{stderr}");
    assert!(!build.exists(), "the build folder was made");

    // the build folder
    let blocked = file.join("build");
    let output = run_nor3("tests/cases/run/nor3_1.toml", &blocked, &dir.join("lib"), "2", None);
    let stderr = text(&output.stderr);
    assert!(!output.status.success(), "{stderr}");
    assert!(stderr.contains(path(&blocked)), "{stderr}");
    assert_eq!(std::fs::read_to_string(&file).unwrap(), "a regular file\n");
}

#[test]
fn missing_ngspice_or_stress_row_stops_the_run_before_any_folder_is_made() {
    let dir = scratch("ngspice-and-ageing");
    let build = dir.join("build");
    let config = root("tests/cases/run/nor3_1.toml");
    let output = Command::new(BIN)
        .args(["run", path(&config), "--build", path(&build), "--lib", path(&dir.join("lib")), "--jobs", "2"])
        .env("PATH", path(&dir))
        .output()
        .unwrap();
    let stderr = text(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("ngspice is not on the PATH"), "{stderr}");

    let config = root("tests/cases/run/nor3_1_aged.toml");
    let table = root("tests/cases/run/ageing_without_stress_row.toml");
    let lib = dir.join("lib");
    let output = scaledlib(&["run", path(&config), "--ageing", path(&table), "--build", path(&build), "--lib", path(&lib), "--jobs", "2"], None);
    let stderr = text(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains(path(&table)) && stderr.contains("100 C, 1.8 V has no row"), "{stderr}");
    assert!(!build.exists() && !lib.exists());
}

#[test]
fn write_without_results_names_the_file_and_writes_nothing() {
    let dir = scratch("write-without-results");
    let build = dir.join("build");
    let config = root("tests/cases/run/nor3_1.toml");
    let output = scaledlib(&["write", "--corner", TT, "--config", path(&config), "--build", path(&build)], None);
    let stderr = text(&output.stderr);
    assert!(!output.status.success(), "{stderr}");
    let results = build.join("results").join(TT).join(format!("{NOR3}.json"));
    assert!(stderr.contains(path(&results)), "{stderr}");
    assert!(!build.join("lib").join(format!("scaledlib_hd__{TT}.lib")).exists());
}

#[test]
fn write_leaves_out_a_cell_that_misses_and_names_its_pending_row() {
    // the hand-made results of the fixed-point tests, under nor3_1's name, miss at 16 fixed points
    let dir = scratch("write-miss");
    let build = dir.join("build");
    let results = build.join("results").join(TT);
    std::fs::create_dir_all(&results).unwrap();
    let hand = std::fs::read_to_string(root("tests/cases/fixed_points/hand_cell.json")).unwrap();
    std::fs::write(results.join(format!("{NOR3}.json")), hand.replace("\"hand_cell\"", &format!("\"{NOR3}\""))).unwrap();

    let config = root("tests/cases/run/nor3_1.toml");
    let output = scaledlib(&["write", "--corner", TT, "--config", path(&config), "--build", path(&build)], None);
    let stdout = text(&output.stdout);
    assert!(output.status.success(), "{}", text(&output.stderr));

    let left_out = stdout.lines().find_map(|line| line.strip_prefix("left out: ")).unwrap_or_else(|| panic!("{stdout}"));
    let worst = left_out.split("worst ").nth(1).unwrap().split("; ").next().unwrap();
    let last = stdout.lines().last().unwrap();
    assert!(last.starts_with("1 cell left out") && last.contains("signoff/pending"), "{last}");
    assert!(last.contains(&format!("fresh:liberty:{NOR3}/{TT}/present (worst {worst})")), "{last}");

    let library = std::fs::read_to_string(build.join("lib").join(format!("scaledlib_hd__{TT}.lib"))).unwrap();
    assert!(!library.contains(NOR3), "the cell that misses was written");
    assert!(library.lines().nth(1).unwrap().ends_with("run hand-made."), "{library}");
    let misses = std::fs::read_to_string(build.join("report").join(format!("misses.{TT}.txt"))).unwrap();
    assert_eq!(misses, format!("{left_out}\n"));
}

// corner names

#[test]
fn corner_name_that_disagrees_with_its_conditions_is_refused() {
    let dir = scratch("corner-name");
    let config = root("tests/cases/run/tt_named_ss.toml");
    let runs = [
        run_nor3("tests/cases/run/tt_named_ss.toml", &dir.join("build"), &dir.join("lib"), "2", None),
        scaledlib(&["characterise", "--corner", TT, "--config", path(&config), "--build", path(&dir.join("build")), "--jobs", "2"], None),
    ];
    for output in runs {
        let stderr = text(&output.stderr);
        assert!(!output.status.success(), "{stderr}");
        assert!(stderr.contains("process tt, 25 C, 1.8 V"), "{stderr}");
        assert!(stderr.contains("process ss, 100 C, 1.6 V"), "{stderr}");
    }
    assert!(!dir.join("build").exists() && !dir.join("lib").exists());
}

// command-line limits

#[test]
fn jobs_from_1_to_64() {
    assert_eq!(scaledlib::characterise::flow::MAX_JOBS, 64);
    let dir = scratch("jobs");
    let file = dir.join("plain");
    std::fs::write(&file, "").unwrap();
    let blocked = file.join("lib");

    for jobs in ["0", "65", "100000"] {
        let output = run_nor3("tests/cases/run/nor3_1.toml", &dir.join("build"), &blocked, jobs, None);
        let stderr = text(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "--jobs {jobs}: {stderr}");
        assert!(stderr.contains("--jobs") && stderr.contains("1..=64"), "--jobs {jobs}: {stderr}");
    }

    // 64 is taken, and the run goes on to its output folders
    let output = run_nor3("tests/cases/run/nor3_1.toml", &dir.join("build"), &blocked, "64", None);
    let stderr = text(&output.stderr);
    assert!(!stderr.contains("--jobs"), "{stderr}");
    assert!(stderr.contains(path(&blocked)), "{stderr}");

    let help = text(&scaledlib(&["run", "--help"], None).stdout);
    assert!(help.contains("from 1 to 64"), "{help}");
}

fn netlist(build: &Path, extra: &[&str]) -> Output {
    let config = root("config/sky130hd.toml");
    let mut args = vec!["netlist", "--corner", AGED_TT, "--cells", NOR3, "--config", path(&config), "--build", path(build)];
    args.extend_from_slice(extra);
    scaledlib(&args, None)
}

/// The DC values of the series sources of an aged subcircuit, in volts.
fn source_volts(file: &Path) -> Vec<f64> {
    std::fs::read_to_string(file)
        .unwrap()
        .lines()
        .filter(|line| line.starts_with("Vnbti"))
        .map(|line| line.split_whitespace().last().unwrap().parse().unwrap())
        .collect()
}

#[test]
fn dvt_ref_above_0_and_at_most_200_mv() {
    let dir = scratch("dvt-ref");
    let written = |build: &Path| build.join("netlist").join(AGED_TT).join(format!("{NOR3}.sp"));

    // nor3_1's largest alpha is 0.5, so its largest shift is 200 mV * 0.5^(1/6)
    let build = dir.join("at-limit");
    let output = netlist(&build, &["--k", "100,1.80=200"]);
    assert!(output.status.success(), "{}", text(&output.stderr));
    let largest = source_volts(&written(&build)).into_iter().fold(0.0, f64::max);
    assert!((largest - 0.2 * 0.5f64.powf(1.0 / 6.0)).abs() < 1e-6, "{largest}");

    for spec in ["100,1.80=200.001", "100,1.80=1e9", "100,1.80=0"] {
        let build = dir.join("refused");
        let output = netlist(&build, &["--k", spec]);
        let stderr = text(&output.stderr);
        assert!(!output.status.success(), "--k {spec}");
        assert!(stderr.contains("above 0 and at most 200 mV"), "--k {spec}: {stderr}");
        assert!(!written(&build).exists(), "--k {spec} wrote {}", written(&build).display());
    }

    let table = root("tests/cases/run/ageing_above_limit.toml");
    let build = dir.join("table");
    let output = netlist(&build, &["--ageing", path(&table)]);
    let stderr = text(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("200.001 mV") && stderr.contains(path(&table)), "{stderr}");
    assert!(!written(&build).exists());

    let help = text(&scaledlib(&["netlist", "--help"], None).stdout);
    assert!(help.contains("at most 200 mV"), "{help}");
}

// output and help

#[test]
fn closed_pipe_ends_quietly() {
    use std::os::unix::process::ExitStatusExt;

    // about 200 kB of rows, more than a pipe holds
    let lib = root("tests/cases/liberty/grids.lib");
    let mut args = vec!["roundtrip".to_string(), "--cells".to_string(), "shared".to_string()];
    args.extend(std::iter::repeat_n(path(&lib).to_string(), 2500));
    let mut child = Command::new(BIN)
        .args(&args)
        .env("RUST_BACKTRACE", "0")
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .expect("scaledlib could not be started");

    let mut reader = std::io::BufReader::new(child.stdout.take().unwrap());
    let mut first = String::new();
    reader.read_line(&mut first).unwrap();
    assert!(first.starts_with("| file |"), "{first}");
    drop(reader);

    let output = child.wait_with_output().unwrap();
    let stderr = text(&output.stderr);
    assert!(!stderr.contains("panicked") && !stderr.contains("Broken pipe"), "{stderr}");
    assert_eq!(output.status.signal(), Some(libc::SIGPIPE), "{:?}", output.status);
}

/// Option and argument lines of a help text that have no description beside them.
fn undescribed(help: &str) -> Vec<String> {
    help.lines()
        .map(str::trim)
        .filter(|line| line.starts_with('-') || line.starts_with('<') || line.starts_with('['))
        .filter(|line| line.split_once("  ").is_none_or(|(_, description)| description.trim().is_empty()))
        .map(str::to_string)
        .collect()
}

#[test]
fn help_describes_every_option_and_offers_none_that_does_nothing() {
    let commands: [&[&str]; 10] = [
        &["run"],
        &["characterise"],
        &["netlist"],
        &["write"],
        &["kit-median"],
        &["histograms"],
        &["subset"],
        &["roundtrip"],
        &["parse"],
        &["study", "disable"],
    ];
    for command in commands {
        let mut args = command.to_vec();
        args.push("--help");
        let help = text(&scaledlib(&args, None).stdout);
        assert!(help.contains("Options:"), "{command:?}: {help}");
        assert_eq!(undescribed(&help), Vec::<String>::new(), "{command:?}");
    }

    for (command, options) in [("write", ["--k", "--ageing", "--run"]), ("kit-median", ["--k", "--ageing", "--run"])] {
        let help = text(&scaledlib(&[command, "--help"], None).stdout);
        for option in options {
            assert!(!help.contains(&format!("{option} ")), "{command} offers {option}: {help}");
        }
    }
    let help = text(&scaledlib(&["netlist", "--help"], None).stdout);
    assert!(!help.contains("--run "), "{help}");

    let refused = scaledlib(&["write", "--corner", TT, "--run", "make-libs"], None);
    assert_eq!(refused.status.code(), Some(2), "{}", text(&refused.stderr));

    // an ad-hoc run is labelled local
    let help = text(&scaledlib(&["run", "--help"], None).stdout);
    let run_line = help.lines().find(|line| line.trim_start().starts_with("--run ")).unwrap();
    assert!(run_line.contains("[default: local]"), "{run_line}");
}

#[test]
fn undescribed_finds_a_bare_option() {
    let help = "Options:\n      --corner <CORNER>  corner of the configuration\n      --config <CONFIG>\n  -h, --help  Print help\n";
    assert_eq!(undescribed(help), ["--config <CONFIG>"]);
}
