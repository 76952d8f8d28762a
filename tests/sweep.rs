use scaledlib::cell::{CellModel, read_subckt};
use scaledlib::characterise::{sweep, write_kit_subckt};
use scaledlib::config::Corner;
use std::path::PathBuf;

fn tt() -> Corner {
    Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 }
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn nor3_sweep(name: &str, grid_2: Vec<f64>) -> (CellModel, sweep::Sweep, PathBuf, scaledlib::liberty::Conventions) {
    let corner = tt();
    let kit = scaledlib::liberty::parse_file(&corner.kit_liberty().unwrap()).unwrap();
    let conventions = scaledlib::liberty::conventions(&kit).unwrap();
    let dir = scratch(name);
    let file = write_kit_subckt("sky130_fd_sc_hd__nor3_1", &dir).unwrap();
    let model = CellModel::from_subckt(read_subckt(&std::fs::read_to_string(&file).unwrap(), "sky130_fd_sc_hd__nor3_1").unwrap()).unwrap();
    let plan = sweep::plan(&model, &kit).unwrap();
    let mut chosen = plan.into_iter().find(|s| s.related_pin == "A" && !s.output_rises).unwrap();
    chosen.grid_1 = vec![0.01, 0.5];
    chosen.grid_2 = grid_2;
    (model, chosen, file, conventions)
}

#[test]
fn one_process_per_sweep_with_every_point() {
    let (model, mut chosen, file, conventions) = nor3_sweep("sweep-every-point", vec![0.0005, 0.02]);
    chosen.load_offset_pf = 0.0002;
    let arc = &model.arcs[chosen.arc_index];
    let run_dir = file.parent().unwrap().join("runs");
    let result = sweep::run_sweep(&chosen, arc, &tt(), &conventions, &file, &model.subckt.ports, &run_dir).unwrap();

    assert_eq!(result.transients, 25 + 4);
    assert_eq!(result.states.len(), 1);
    assert_eq!(result.states[0].side, vec![("B".to_string(), false), ("C".to_string(), false)]);
    let folder = run_dir.join(chosen.name());
    let decks = std::fs::read_dir(&folder).unwrap().filter(|e| e.as_ref().unwrap().path().extension().is_some_and(|x| x == "sp")).count();
    let logs = std::fs::read_dir(&folder).unwrap().filter(|e| e.as_ref().unwrap().path().extension().is_some_and(|x| x == "log")).count();
    assert_eq!((decks, logs), (2, 1), "the deck and the cell's subcircuit, and one log");
    assert_eq!(std::fs::read_to_string(folder.join(".spiceinit")).unwrap().lines().next(), Some("set num_threads=1"));
    let log = std::fs::read_to_string(folder.join("sweep.log")).unwrap();
    assert_eq!(log.matches("Initial Transient Solution").count(), 29);

    // the load index includes the output's own capacitance, so the capacitor is the rest
    let deck = std::fs::read_to_string(folder.join("sweep.sp")).unwrap();
    assert!(deck.contains("alter CLOAD = 3.000000e-16"), "smallest load 0.5 fF less 0.2 fF");

    // a heavier load is slower, and a slower input too
    let delay = &result.states[0].delay;
    assert!(delay[0][2] > delay[0][0]);
    assert!(delay[2][2] > delay[0][2]);
    assert!(result.states[0].transition.iter().flatten().all(|t| *t > 0.0));

    // a second run with nothing changed is reused from its stored result
    let again = sweep::run_sweep(&chosen, arc, &tt(), &conventions, &file, &model.subckt.ports, &run_dir).unwrap();
    assert_eq!(again, result);
}

#[test]
fn output_that_never_switches_fails_the_sweep() {
    let (model, chosen, file, conventions) = nor3_sweep("sweep-never-switches", vec![0.0005, 0.001]);
    std::fs::write(&file, ".subckt sky130_fd_sc_hd__nor3_1 A B C VGND VNB VPB VPWR Y\nR1 Y VPWR 1k\n.ends\n").unwrap();
    let arc = &model.arcs[chosen.arc_index];
    let run_dir = file.parent().unwrap().join("runs");
    let error = sweep::run_sweep(&chosen, arc, &tt(), &conventions, &file, &model.subckt.ports, &run_dir).unwrap_err();
    let text = format!("{error:#}");
    assert!(text.contains("sweep.sp"), "the error names the deck: {text}");
}

#[test]
fn own_capacitance_above_the_smallest_load_is_refused() {
    let (model, mut chosen, file, conventions) = nor3_sweep("sweep-offset", vec![0.0005, 0.001]);
    chosen.load_offset_pf = 0.0005;
    let arc = &model.arcs[chosen.arc_index];
    let run_dir = file.parent().unwrap().join("runs-offset");
    assert!(sweep::run_sweep(&chosen, arc, &tt(), &conventions, &file, &model.subckt.ports, &run_dir).is_err());
    chosen.load_offset_pf = -0.0001;
    assert!(sweep::run_sweep(&chosen, arc, &tt(), &conventions, &file, &model.subckt.ports, &run_dir).is_err());
}
