#![allow(dead_code)]

use std::path::{Path, PathBuf};

use scaledlib::config::Corner;

pub fn tt() -> Corner {
    Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0, ageing: None }
}

pub fn ss() -> Corner {
    Corner { name: "ss_100C_1v60".into(), process: "ss".into(), vdd: 1.6, temp: 100.0, ageing: None }
}

/// An empty run folder of one test, under the target's scratch folder.
pub fn run_dir(group: &str, name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(group).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

/// A file of the repository, by its path from the root.
pub fn root(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

pub fn ss_aged() -> Corner {
    Corner {
        name: "ss_100C_1v60_nbti10y_sp50".into(),
        process: "ss".into(),
        vdd: 1.6,
        temp: 100.0,
        ageing: Some(scaledlib::config::Ageing {
            years: 10.0,
            signal_probability: Some(0.5),
            dc: false,
            stress_temp: 100.0,
            stress_vdd: 1.8,
        }),
    }
}

/// The sweep with a slew row and a load column inserted at the given values, the old points kept
/// and the new ones at 9 ns, as a sweep that splits its lattice where it bends holds them.
pub fn split_sweep(mut sweep: scaledlib::characterise::sweep::SweepResult, slew: f64, load: f64) -> scaledlib::characterise::sweep::SweepResult {
    let row = sweep.lattice_1.iter().position(|s| *s > slew).expect("a slew inside the lattice");
    let column = sweep.lattice_2.iter().position(|c| *c > load).expect("a load inside the lattice");
    sweep.lattice_1.insert(row, slew);
    sweep.lattice_2.insert(column, load);
    for state in &mut sweep.states {
        for values in [&mut state.delay, &mut state.transition] {
            for line in values.iter_mut() {
                line.insert(column, 9.0);
            }
            values.insert(row, vec![9.0; sweep.lattice_2.len()]);
        }
    }
    sweep
}
