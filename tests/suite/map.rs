use std::path::{Path, PathBuf};

use scaledlib::checks::map::{
    DESIGN, MapReport, Proof, Run, Way, bus_misses, map_library, parse_cells, parse_stat, prove, warnings,
};
use scaledlib::config::CELL_SET;
use scaledlib::liberty::{parse_file, subset, write_library};

use crate::common;

use common::tt;

const TT: &str = "lib/scaledlib_hd__tt_025C_1v80.lib";
const EINVN_1: &str = "sky130_fd_sc_hd__einvn_1";
const EBUFN_8: &str = "sky130_fd_sc_hd__ebufn_8";
const NOR3_1: &str = "sky130_fd_sc_hd__nor3_1";

fn run_dir(name: &str) -> PathBuf {
    common::run_dir("map", name)
}

fn map(lib: &Path, name: &str) -> anyhow::Result<MapReport> {
    map_library(lib, DESIGN, &run_dir(name))
}

/// A Liberty file of the named cells of `source`, written into the test's scratch folder.
fn cut(source: &Path, cells: &[&str], name: &str) -> PathBuf {
    let library = parse_file(source).unwrap();
    let cells: Vec<String> = cells.iter().map(|cell| cell.to_string()).collect();
    let dir = run_dir(&format!("{name}-lib"));
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(format!("{name}.lib"));
    std::fs::write(&path, write_library(&subset(&library, &cells).unwrap())).unwrap();
    path
}

fn edited(text: &str, name: &str) -> PathBuf {
    let dir = run_dir(&format!("{name}-lib"));
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(format!("{name}.lib"));
    std::fs::write(&path, text).unwrap();
    path
}

fn refusal_of(classes: usize, way: &Way) {
    assert_eq!(*way, Way::Techmap(format!("Library with only {classes} cell classes cannot be used.")));
}

// committed libraries

#[test]
fn every_committed_library_maps() {
    // nor3_1 and mux2i_1 are two logic cell classes in every library, fresh and aged
    let all = vec!["bus_einvn_1", "bus_ebufn_8", "bus_einvp_2", "bus_ebufn_1"];
    for (lib, buses, classes) in [
        ("lib/scaledlib_hd__tt_025C_1v80.lib", all.clone(), 2),
        ("lib/scaledlib_hd__ss_100C_1v60.lib", all.clone(), 2),
        ("lib/scaledlib_hd__ff_n40C_1v95.lib", all.clone(), 2),
        ("lib/scaledlib_hd__tt_025C_1v80_nbti10y_sp50.lib", all.clone(), 2),
        ("lib/scaledlib_hd__tt_025C_1v80_nbti3y_sp50.lib", all.clone(), 2),
        ("lib/scaledlib_hd__ss_100C_1v60_nbti10y_sp50.lib", all.clone(), 2),
        ("lib/scaledlib_hd__ss_100C_1v60_nbti10y_dc.lib", all.clone(), 2),
    ] {
        let name = Path::new(lib).file_stem().unwrap().to_str().unwrap().to_string();
        let report = map(&common::root(lib), &name).unwrap();
        assert!(report.passed(), "{lib}: {:?}", report.misses);
        assert_eq!(report.buses, buses, "{lib}");
        refusal_of(classes, &report.way);
        assert_eq!(report.proof, Proof::Proven);
    }
}

// the tt library cut to einvn_1, ebufn_8 and nor3_1, so the count does not follow the cell set.
// 19 nor3_1 by hand: abc -g leaves one ORNOT (the einvn_1 and ebufn_8 enable of source a,
// sel | ~valid), one NAND (that of source b), the XOR of differ and the MUX of pick, and the
// gate map spends 3, 4, 5 and 7 nor3_1 on them. The area is 2 x 6.256 (einvn_1) +
// 2 x 26.2752 (ebufn_8) + 19 x 5.0048 (nor3_1) = 160.1536, areas as in the library.
#[test]
fn stat_of_tt_against_a_count_by_hand() {
    let lib = cut(&common::root(TT), &[EINVN_1, EBUFN_8, NOR3_1], "hand-count");
    let report = map(&lib, "hand-count").unwrap();
    assert!(report.passed(), "{:?}", report.misses);
    let stat = &report.stat;
    assert_eq!(stat.module, "bus_top");
    assert_eq!(stat.count(EINVN_1), 2);
    assert_eq!(stat.count(EBUFN_8), 2);
    assert_eq!(stat.count(NOR3_1), 19);
    assert_eq!(stat.types.len(), 3);
    assert_eq!(stat.cells, 23);
    assert!((stat.area - 160.1536).abs() < 1e-6, "{}", stat.area);

    let netlist = std::fs::read_to_string(report.run_dir.join("netlist.v")).unwrap();
    for (cell, count) in [(EINVN_1, 2), (EBUFN_8, 2), (NOR3_1, 19)] {
        assert_eq!(netlist.matches(&format!("{cell} ")).count(), count, "{cell} in the netlist");
    }
}

// refusals

#[test]
fn truncated_library_is_refused_by_yosys() {
    let text = std::fs::read_to_string(common::root(TT)).unwrap();
    let lib = edited(&text[..text.len() / 2], "truncated");
    let error = format!("{:#}", map(&lib, "truncated").unwrap_err());
    assert!(error.contains("Yosys refuses the library"), "{error}");
    assert!(error.contains("Yosys failed: ERROR: "), "{error}");
}

#[test]
fn garbled_function_is_refused_by_yosys() {
    let text = std::fs::read_to_string(common::root(TT)).unwrap();
    let garbled = text.replacen("function : \"(!A&!B&!C)\";", "function : \"(!A&!B&!C\";", 1);
    assert_ne!(garbled, text);
    let error = format!("{:#}", map(&edited(&garbled, "function"), "function").unwrap_err());
    assert!(error.contains("Parser error in function expr"), "{error}");
}

#[test]
fn missing_library_fails() {
    assert!(map(Path::new("lib/nokit.lib"), "missing").is_err());
}

#[test]
fn library_without_einvn_1_fails() {
    let lib = cut(&common::root(TT), &[NOR3_1, EBUFN_8], "no-einvn");
    let error = format!("{:#}", map(&lib, "no-einvn").unwrap_err());
    assert!(error.contains("lacks sky130_fd_sc_hd__einvn_1"), "{error}");
}

#[test]
fn library_without_nor3_1_fails_on_the_techmap_way() {
    let lib = cut(&common::root(TT), &[EINVN_1, EBUFN_8], "no-nor3");
    let error = format!("{:#}", map(&lib, "no-nor3").unwrap_err());
    assert!(error.contains("needs sky130_fd_sc_hd__nor3_1"), "{error}");
}

#[test]
fn cell_without_area_is_a_miss() {
    let text = std::fs::read_to_string(common::root(TT)).unwrap();
    let without = text.replacen("area : 6.256000000;", "", 1);
    assert_ne!(without, text);
    let report = map(&edited(&without, "no-area"), "no-area").unwrap();
    assert!(!report.passed());
    assert_eq!(report.proof, Proof::NotTried);
    assert!(
        report.misses.iter().any(|miss| miss.contains("sky130_fd_sc_hd__einvn_1 is unknown!")),
        "{:?}",
        report.misses
    );
}

#[test]
fn design_left_unmapped_is_a_miss() {
    let design = std::fs::read_to_string(common::root("tests/cases/map/unmapped.v")).unwrap();
    let report = map_library(&common::root(TT), &design, &run_dir("unmapped")).unwrap();
    assert!(!report.passed());
    assert_eq!(report.stat.count("$_DFF_P_"), 1);
    assert!(
        report.misses.iter().any(|miss| miss.contains("not from the library") && miss.contains("$_DFF_P_")),
        "{:?}",
        report.misses
    );
    assert_eq!(report.proof, Proof::NotTried);
}

#[test]
fn swapped_enable_fails_the_proof() {
    let report = map(&common::root(TT), "swapped").unwrap();
    assert!(report.passed());

    // both ebufn_8 take the enable of the first, so both sources drive at once
    let path = report.run_dir.join("netlist.v");
    let netlist = std::fs::read_to_string(&path).unwrap();
    let enables: Vec<&str> = netlist
        .split(EBUFN_8)
        .skip(1)
        .map(|instance| {
            let start = instance.find(".TE_B(").unwrap();
            let end = start + instance[start..].find(')').unwrap();
            &instance[start..=end]
        })
        .collect();
    assert_eq!(enables.len(), 2);
    assert_ne!(enables[0], enables[1]);
    let at = netlist.rfind(enables[1]).unwrap();
    let swapped = format!("{}{}{}", &netlist[..at], enables[0], &netlist[at + enables[1].len()..]);
    std::fs::write(&path, swapped).unwrap();

    let failed = prove(&common::root(TT), &report.buses, &report.run_dir).unwrap();
    assert_eq!(failed.as_deref(), Some("SAT proof finished - model found: FAIL!"));
}

// other cell sets, cut from the kit's tt library

#[test]
fn cell_set_maps_every_bus_and_mux2i_1() {
    let cells: Vec<&str> = CELL_SET.to_vec();
    let lib = cut(&tt().kit_liberty().unwrap(), &cells, "cell-set");
    let report = map(&lib, "cell-set").unwrap();
    assert!(report.passed(), "{:?}", report.misses);
    assert_eq!(report.buses, ["bus_einvn_1", "bus_ebufn_8", "bus_einvp_2", "bus_ebufn_1"]);
    assert_eq!(report.way, Way::Techmap("Library with only 2 cell classes cannot be used.".into()));
    for driver in ["einvn_1", "ebufn_8", "einvp_2", "ebufn_1"] {
        assert_eq!(report.stat.count(&format!("sky130_fd_sc_hd__{driver}")), 2, "{driver}");
    }
    assert_eq!(report.stat.count("sky130_fd_sc_hd__mux2i_1"), 1);
}

// abc takes a library from three logic cell classes on
#[test]
fn library_with_three_logic_classes_maps_with_abc() {
    let cells = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", EINVN_1, EBUFN_8];
    let lib = cut(&tt().kit_liberty().unwrap(), &cells, "three-classes");
    let report = map(&lib, "three-classes").unwrap();
    assert!(report.passed(), "{:?}", report.misses);
    assert_eq!(report.way, Way::Abc);
    assert_eq!(report.stat.count(EINVN_1), 2);
    assert_eq!(report.stat.count(EBUFN_8), 2);
    assert_eq!(report.stat.count(NOR3_1), 0);
}

#[test]
fn library_with_two_logic_classes_maps_with_techmap() {
    let cells = [NOR3_1, "sky130_fd_sc_hd__nand2_1", EINVN_1];
    let lib = cut(&tt().kit_liberty().unwrap(), &cells, "two-classes");
    let report = map(&lib, "two-classes").unwrap();
    assert!(report.passed(), "{:?}", report.misses);
    assert_eq!(report.way, Way::Techmap("Library with only 2 cell classes cannot be used.".into()));
    assert_eq!(report.stat.count(EINVN_1), 2);
    assert_eq!(report.stat.count("sky130_fd_sc_hd__nand2_1"), 0);
}

// Yosys's reports

const STAT: &str = "
16. Printing statistics.

=== bus_top ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        | 
       27        - wires
       33        - wire bits
       10        - public wires
       16        - public wire bits
       10        - ports
       16        - port bits
       23  160.154 cells
        2    52.55   sky130_fd_sc_hd__ebufn_8
        2   12.512   sky130_fd_sc_hd__einvn_1
       19   95.091   sky130_fd_sc_hd__nor3_1

   Chip area for module '\\bus_top': 160.153600
     of which used for sequential elements: 0.000000 (0.00%)
";

#[test]
fn stat_report_is_read() {
    let stat = parse_stat(STAT).unwrap();
    assert_eq!(stat.cells, 23);
    assert_eq!(stat.count(NOR3_1), 19);
    assert_eq!(stat.count(EBUFN_8), 2);
    assert_eq!(stat.types[2].area, Some(95.091));
    assert_eq!(stat.area, 160.1536);
    assert!(stat.processes.is_none());
    assert!(stat.unknown_areas.is_empty());
}

#[test]
fn garbled_stat_report_fails() {
    for (good, bad) in [
        ("       19   95.091   sky130_fd_sc_hd__nor3_1", "       18   95.091   sky130_fd_sc_hd__nor3_1"),
        ("       19   95.091   sky130_fd_sc_hd__nor3_1", "       19   95.091   sky130_fd_sc_hd__nor3_1 x"),
        ("       19   95.091   sky130_fd_sc_hd__nor3_1", "       1x   95.091   sky130_fd_sc_hd__nor3_1"),
        ("        2   12.512   sky130_fd_sc_hd__einvn_1", "        2   12.512   sky130_fd_sc_hd__ebufn_8"),
        ("160.153600", "160.15x"),
        ("   Chip area for module '\\bus_top': 160.153600\n", ""),
        ("       23  160.154 cells\n", ""),
        ("=== bus_top ===", "=== bus_top =="),
        ("       10        - ports", "       10        - pins"),
    ] {
        let text = STAT.replacen(good, bad, 1);
        assert_ne!(text, STAT);
        assert!(parse_stat(&text).is_err(), "read with '{bad}'");
    }
    assert!(parse_stat(&format!("{STAT}{}", STAT.replace("bus_top", "other"))).is_err());
    assert!(parse_stat("").is_err());
}

#[test]
fn stat_keeps_processes_and_unknown_areas() {
    let text = STAT
        .replace("       23  160.154 cells", "        1        - processes\n       24  160.154 cells")
        .replace(
            "       19   95.091   sky130_fd_sc_hd__nor3_1\n",
            "       19   95.091   sky130_fd_sc_hd__nor3_1\n        1        -   $_DFF_P_\n\n   Area for cell type $_DFF_P_ is unknown!\n",
        );
    let stat = parse_stat(&text).unwrap();
    assert_eq!(stat.processes.as_deref(), Some("1        - processes"));
    assert_eq!(stat.count("$_DFF_P_"), 1);
    assert_eq!(stat.types[3].area, None);
    assert_eq!(stat.unknown_areas, ["Area for cell type $_DFF_P_ is unknown!"]);
}

const CHECK: &str = "
13. Executing CHECK pass (checking for obvious problems).
Checking module bus_top...
Suppressed Warning: multiple conflicting drivers for bus_top.\\bus_ebufn_8:
    port Z[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$93 (sky130_fd_sc_hd__ebufn_8)
    port Z[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$92 (sky130_fd_sc_hd__ebufn_8)
Suppressed Warning: multiple conflicting drivers for bus_top.\\bus_einvn_1:
    port Z[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$89 (sky130_fd_sc_hd__einvn_1)
    port Z[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$91 (sky130_fd_sc_hd__einvn_1)
Found and reported 2 problems.
";

#[test]
fn bus_drivers_are_read_from_check() {
    assert!(bus_misses(CHECK, &["bus_einvn_1", "bus_ebufn_8"]).is_empty());

    // a bus of the design that check does not list
    let misses = bus_misses(CHECK, &["bus_einvn_1", "bus_ebufn_8", "bus_einvp_2"]);
    assert_eq!(misses, ["bus_einvp_2 has fewer than two drivers"]);

    // a net with two drivers that is no bus
    assert_eq!(bus_misses(CHECK, &["bus_einvn_1"]).len(), 1);

    // a driver of another cell
    let text = CHECK.replacen("$93 (sky130_fd_sc_hd__ebufn_8)", "$93 (sky130_fd_sc_hd__nor3_1)", 1);
    let misses = bus_misses(&text, &["bus_einvn_1", "bus_ebufn_8"]);
    assert_eq!(misses, ["bus_ebufn_8 is driven by sky130_fd_sc_hd__nor3_1, not sky130_fd_sc_hd__ebufn_8"]);

    // any other line
    let text = CHECK.replace("Found and reported 2 problems.", "Warning: Wire bus_top.\\pick is used but has no driver.");
    assert_eq!(bus_misses(&text, &["bus_einvn_1", "bus_ebufn_8"]).len(), 1);
}

#[test]
fn only_demoted_and_named_warnings_pass() {
    let log = "\
Suppressed design.v:30: Warning: Yosys has only limited support for tri-state logic at the moment.
Suppressed Warning: multiple conflicting drivers for bus_top.\\bus_einvn_1:
ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").
Warning: Wire bus_top.\\bus_einvp_2 is used but has no driver.
ABC: Warnings: genlib library reader cannot detect the buffer gate.
Warning: ABC: Merged scl conversion failed, using liberty format
";
    assert_eq!(
        warnings(log),
        [
            "Warning: Wire bus_top.\\bus_einvp_2 is used but has no driver.",
            "ABC: Warnings: genlib library reader cannot detect the buffer gate.",
            "Warning: ABC: Merged scl conversion failed, using liberty format",
        ]
    );

    let run = Run { success: true, log: log.lines().take(3).map(|line| format!("{line}\n")).collect() };
    assert!(run.clean().is_ok());
    let run = Run { success: true, log: log.to_string() };
    assert!(run.clean().is_err());
}

#[test]
fn only_the_class_count_refusal_sends_to_techmap() {
    let refused = Run {
        success: false,
        log: "Library with only 2 cell classes cannot be used.\nERROR: ABC script did not complete successfully\n".into(),
    };
    assert_eq!(refused.refusal().as_deref(), Some("Library with only 2 cell classes cannot be used."));
    for log in [
        "ERROR: ABC failed with status 6\n",
        "Library with only two cell classes cannot be used.\nERROR: ABC script did not complete successfully\n",
        "Library with only 2 cell classes can be used.\n",
    ] {
        assert_eq!(Run { success: false, log: log.into() }.refusal(), None, "{log}");
    }
    let passed = Run { success: true, log: "Library with only 2 cell classes cannot be used.\n".into() };
    assert_eq!(passed.refusal(), None);
}

#[test]
fn cell_list_is_read() {
    let text = "\n3 modules:\n  sky130_fd_sc_hd__ebufn_8\n  sky130_fd_sc_hd__einvn_1\n  sky130_fd_sc_hd__nor3_1\n";
    assert_eq!(parse_cells(text).unwrap(), [EBUFN_8, EINVN_1, NOR3_1]);
    assert!(parse_cells(&text.replace("3 modules", "4 modules")).is_err());
    assert!(parse_cells(&text.replace("3 modules:", "3 cells:")).is_err());
    assert!(parse_cells("").is_err());
}
