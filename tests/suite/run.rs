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
    assert!(stderr.contains(&format!("aged corner {AGED_TT}")), "{stderr}");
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

// aged corners: stress rows, signal probability and the kit's devices

const EINVN: &str = "sky130_fd_sc_hd__einvn_1";
const EBUFN: &str = "sky130_fd_sc_hd__ebufn_1";

fn aged_command(command: &str, config: &Path, corner: &str, build: &Path, lib: &Path, extra: &[&str], kit: Option<&Path>) -> Output {
    let mut args = match command {
        "run" => vec!["run", path(config), "--lib", path(lib), "--jobs", "1"],
        "characterise" => vec!["characterise", "--corner", corner, "--config", path(config), "--jobs", "1"],
        _ => vec![command, "--corner", corner, "--config", path(config)],
    };
    args.extend_from_slice(&["--build", path(build)]);
    args.extend_from_slice(extra);
    scaledlib(&args, kit)
}

#[test]
fn stress_condition_without_a_row_stops_characterise_and_netlist_before_any_folder() {
    let dir = scratch("stress-row");
    let config = root("tests/cases/run/nor3_1_aged.toml");
    let table = root("tests/cases/run/ageing_without_stress_row.toml");
    let build = dir.join("build");
    let lib = dir.join("lib");
    for command in ["characterise", "netlist"] {
        let output = aged_command(command, &config, AGED_TT, &build, &lib, &["--ageing", path(&table)], None);
        let stderr = text(&output.stderr);
        assert!(!output.status.success(), "{command}: {stderr}");
        assert!(stderr.contains(&format!("aged corner {AGED_TT} in {}", path(&table))), "{command}: {stderr}");
        assert!(stderr.contains("stress condition 100 C, 1.8 V has no row"), "{command}: {stderr}");
        assert!(!build.exists() && !lib.exists(), "{command} made a folder");
    }
}

#[test]
fn signal_probability_just_outside_0_to_1_is_refused_with_nothing_written() {
    for (file, corner, value) in [
        ("signal_probability_above_one.toml", "tt_025C_1v80_nbti10y_sp101", "1.01"),
        ("signal_probability_below_zero.toml", "tt_025C_1v80_nbti10y_sp-1", "-0.01"),
    ] {
        let dir = scratch(&format!("signal-probability-{value}"));
        let config = root(&format!("tests/cases/run/{file}"));
        let build = dir.join("build");
        let lib = dir.join("lib");
        for command in ["run", "characterise", "netlist"] {
            let output = aged_command(command, &config, corner, &build, &lib, &[], None);
            let stderr = text(&output.stderr);
            assert!(!output.status.success(), "{command} {value}: {stderr}");
            assert!(stderr.contains(&format!("corner {corner}: signal probability {value} is outside 0 to 1")), "{command}: {stderr}");
            assert!(!build.exists() && !lib.exists(), "{command} {value} made a folder");
        }
    }
}

#[test]
fn signal_probability_0_and_1_stress_each_pmos_by_its_gate_level() {
    let dir = scratch("signal-probability-ends");
    let config = root("tests/cases/run/signal_probability_ends.toml");
    let build = dir.join("build");

    // by hand: stressed at 100 C and 1.80 V, dVt_ref is 50 mV, so ten years at alpha 1 is 50.00 mV.
    // every input at 0 stresses each PMOS gated by an input, every input at 1 (and the bus of the
    // disabled ebufn_1 at 1) only ebufn_1's X4, gated by the inverse of A
    let pmos = [(EINVN, "X0", "A"), (EINVN, "X1", "TE_B"), (EINVN, "X3", "TE_B"), (EBUFN, "X3", "TE_B"), (EBUFN, "X4", "a_27_47#"), (EBUFN, "X5", "A"), (EBUFN, "X6", "TE_B")];
    let by_inverse = |cell: &str, device: &str| cell == EBUFN && device == "X4";
    for (suffix, stressed) in [
        ("sp0", &(|cell: &str, device: &str| !by_inverse(cell, device)) as &dyn Fn(&str, &str) -> bool),
        ("sp100", &by_inverse),
        ("dc", &|_: &str, _: &str| true),
    ] {
        let corner = format!("{TT}_nbti10y_{suffix}");
        let output = aged_command("netlist", &config, &corner, &build, &dir.join("lib"), &[], None);
        assert!(output.status.success(), "{corner}: {}", text(&output.stderr));
        let rows: Vec<String> = text(&output.stdout).lines().filter(|line| line.starts_with("| sky130")).map(str::to_string).collect();
        let expected: Vec<String> = pmos
            .iter()
            .map(|(cell, device, gate)| {
                let (alpha, shift) = if stressed(cell, device) { (1, "50.00") } else { (0, "0.00") };
                format!("| {cell} | {device} | {gate} | {alpha} | {shift} |")
            })
            .collect();
        assert_eq!(rows, expected, "{corner}");
    }

    // einvn_1 at signal probability 0 carries the dc shifts, and at 1 none
    let einvn = |suffix: &str| build.join("netlist").join(format!("{TT}_nbti10y_{suffix}")).join(format!("{EINVN}.sp"));
    assert_eq!(source_volts(&einvn("sp0")), [0.05; 3]);
    assert_eq!(source_volts(&einvn("dc")), [0.05; 3]);
    assert_eq!(source_volts(&einvn("sp100")), [0.0; 3]);
    let written = std::fs::read_to_string(einvn("sp0")).unwrap();
    assert!(written.contains("* X0 pfet gate A: 50.00 mV\nVnbti0 A_nbti0 A DC 0.050000\n"), "{written}");
}

/// A kit folder named nokit whose cell netlist is the real one with `added` as the first device
/// line of einvn_1, and every other file linked from the real kit. Returns the kit, its cell
/// netlist and the number of the added line.
fn kit_with_added_device(dir: &Path, added: &str) -> (PathBuf, PathBuf, usize) {
    let real = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the PDK install"));
    let kit = dir.join("nokit");
    let cells = kit.join("sky130A/libs.ref/sky130_fd_sc_hd");
    std::fs::create_dir_all(cells.join("spice")).unwrap();
    std::os::unix::fs::symlink(real.join("sky130A/libs.tech"), kit.join("sky130A/libs.tech")).unwrap();
    for entry in std::fs::read_dir(real.join("sky130A/libs.ref/sky130_fd_sc_hd")).unwrap() {
        let entry = entry.unwrap();
        if entry.file_name() != "spice" {
            std::os::unix::fs::symlink(entry.path(), cells.join(entry.file_name())).unwrap();
        }
    }

    let spice = cells.join("spice/sky130_fd_sc_hd.spice");
    let text = std::fs::read_to_string(real.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")).unwrap();
    let header = format!(".subckt {EINVN} A TE_B VGND VNB VPB VPWR Z\n");
    let start = text.find(&header).expect("einvn_1 is in the kit's cell netlist");
    let line = text[..start].lines().count() + 2;
    std::fs::write(&spice, text.replacen(&header, &format!("{header}{added}\n"), 1)).unwrap();
    (kit, spice, line)
}

const UNKNOWN_DEVICES: [(&str, &str, &str); 4] = [
    ("R0 Z VGND 1k", "R0", "element R0 is not a MOSFET"),
    ("D0 VGND Z sky130_fd_pr__diode_pw2nd_05v5 area=0.4", "D0", "element D0 is not a MOSFET"),
    ("XD0 VNB Z sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11", "XD0", "model sky130_fd_pr__diode_pw2nd_05v5 of XD0 is not one of"),
    ("X9 Z A VGND VNB nokit_nfet w=650000u l=150000u", "X9", "model nokit_nfet of X9 is not one of"),
];

#[test]
fn unknown_device_in_an_aged_cell_stops_netlist_with_nothing_written() {
    let config = root("tests/cases/run/einvn_1_aged.toml");
    for (k, (added, device, reason)) in UNKNOWN_DEVICES.into_iter().enumerate() {
        let dir = scratch(&format!("unknown-device-netlist-{k}"));
        let (kit, _, line) = kit_with_added_device(&dir, added);
        let build = dir.join("build");
        let output = aged_command("netlist", &config, AGED_TT, &build, &dir.join("lib"), &[], Some(&kit));
        let stderr = text(&output.stderr);
        assert!(!output.status.success(), "{added}: {stderr}");
        assert!(stderr.contains(&format!("subcircuit {EINVN}")), "{added}: {stderr}");
        assert!(stderr.contains(&format!("line {line}: {reason}")) && stderr.contains(device), "{added}: {stderr}");
        assert!(!build.join("netlist").join(AGED_TT).join(format!("{EINVN}.sp")).exists(), "{added}: an aged subcircuit was written");
    }
}

#[test]
fn unknown_device_in_an_aged_cell_stops_run_and_characterise_before_any_simulation() {
    let dir = scratch("unknown-device-run");
    let (kit, _, _) = kit_with_added_device(&dir, UNKNOWN_DEVICES[3].0);
    let lib = seeded_lib(&dir);
    std::fs::write(lib.join(format!("scaledlib_hd__{AGED_TT}.lib")), "/* committed aged library */\n").unwrap();
    let before = contents(&lib);
    let build = dir.join("build");
    let output = run_nor3("tests/cases/run/einvn_1_aged.toml", &build, &lib, "1", Some(&kit));
    let stderr = text(&output.stderr);
    assert!(!output.status.success(), "{stderr}");

    // both corners read the same subcircuit, and each names the cell and the device
    let summary = stderr.split("no library was written").nth(1).unwrap_or_else(|| panic!("no summary:\n{stderr}"));
    for corner in [TT, AGED_TT] {
        let line = summary.lines().find(|line| line.contains(&format!("corner {corner} "))).unwrap_or_else(|| panic!("{corner}:\n{summary}"));
        assert!(line.contains(&format!("subcircuit {EINVN}")) && line.contains(UNKNOWN_DEVICES[3].2), "{line}");
        assert!(!build.join("runs").join(corner).join(EINVN).exists(), "{corner} was simulated");
        assert!(!build.join("results").join(corner).join(format!("{EINVN}.json")).exists());
    }
    assert!(!build.join("netlist").join(AGED_TT).join(format!("{EINVN}.sp")).exists());
    assert_eq!(contents(&lib), before);

    // characterise at the aged corner alone
    let build = dir.join("characterise");
    let config = root("tests/cases/run/einvn_1_aged.toml");
    let output = aged_command("characterise", &config, AGED_TT, &build, &lib, &[], Some(&kit));
    let stderr = text(&output.stderr);
    assert!(!output.status.success(), "{stderr}");
    assert!(stderr.contains(&format!("subcircuit {EINVN}")) && stderr.contains(UNKNOWN_DEVICES[3].2), "{stderr}");
    assert!(!build.join("runs").join(AGED_TT).join(EINVN).exists(), "{AGED_TT} was simulated");
    assert!(!build.join("lib").join(format!("scaledlib_hd__{AGED_TT}.lib")).exists());
}

#[test]
fn unknown_device_error_names_the_kit_netlist() {
    let dir = scratch("unknown-device-file");
    let (kit, spice, line) = kit_with_added_device(&dir, UNKNOWN_DEVICES[0].0);
    let config = root("tests/cases/run/einvn_1_aged.toml");
    let build = dir.join("build");
    let netlist = aged_command("netlist", &config, AGED_TT, &build, &dir.join("lib"), &[], Some(&kit));
    let run = aged_command("run", &config, AGED_TT, &build, &dir.join("lib"), &[], Some(&kit));
    for output in [netlist, run] {
        let stderr = text(&output.stderr);
        assert!(!output.status.success(), "{stderr}");
        assert!(stderr.contains(path(&spice)) && stderr.contains(&format!("line {line}:")), "{stderr}");
    }
}

#[test]
fn k_override_that_no_corner_uses_is_refused() {
    let dir = scratch("k-unused-row");
    let build = dir.join("build");
    let config = root("config/sky130hd.toml");
    let extra = ["--cells", EINVN, "--k", "25,1.80=20"];
    let output = aged_command("netlist", &config, "tt_025C_1v80_nbti3y_sp50", &build, &dir.join("lib"), &extra, None);
    let stderr = text(&output.stderr);
    assert!(!output.status.success(), "the override was taken:\n{}", text(&output.stdout));
    assert!(stderr.contains("25,1.80=20") && stderr.contains("tt_025C_1v80_nbti3y_sp50"), "{stderr}");
    assert!(!build.join("netlist").exists(), "an aged subcircuit was written");
}
