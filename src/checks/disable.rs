use std::path::PathBuf;

use anyhow::Result;

use super::reports::{self, Kind, Tally, Target};
use crate::characterise::{self, disable::SecondReport};

#[derive(clap::Args, Debug)]
pub struct Args {
    #[command(flatten)]
    pub target: Target,
    /// folder of the hand-written testbenches, one CELL.sp per cell
    #[arg(long, default_value = "tests/cases/disable")]
    pub testbenches: PathBuf,
}

/// The row furthest over its bound, as error over allowed error, and that row in words.
pub fn worst_row(report: &SecondReport) -> (f64, String) {
    let ratios: Vec<f64> = report.rows.iter().map(|row| row.error_ns().abs() / row.allowed_ns()).collect();
    match reports::worst_index(&ratios) {
        Some(index) => {
            let row = &report.rows[index];
            let edge = if row.output_rises { "0 to Z (cell_rise)" } else { "1 to Z (cell_fall)" };
            let figure = format!(
                "{edge} at {} ns: {:+.2} ps ({:+.2}%, allowed {:.2} ps)",
                row.slew_ns,
                row.error_ns() * 1e3,
                row.error_ns() / row.second_ns.abs() * 100.0,
                row.allowed_ns() * 1e3
            );
            (ratios[index], figure)
        }
        None => (f64::NAN, "no edge was compared".to_string()),
    }
}

pub fn run(args: Args) -> Result<()> {
    let config = args.target.setup.load()?;
    let judging = args.target.start(Kind::Disable, &config)?;
    let corner = judging.corner;
    let build = &args.target.setup.build;
    let mut tally = Tally::default();
    for cell in &judging.cells {
        let testbench = args.testbenches.join(format!("{cell}.sp"));
        let judged = characterise::load(build, &corner.name, cell)
            .and_then(|result| characterise::disable::check_results(&result, corner, build, &testbench));
        match judged {
            Ok(report) => {
                let (ratio, worst) = worst_row(&report);
                let section = format!("Testbench {}.\n\n{}", testbench.display(), report.table());
                tally.judged(cell, ratio, worst, report.passed(), &section);
            }
            Err(error) => tally.not_judged(cell, &error),
        }
    }
    let method = format!(
        "Each cell's disable runs in {} at their smallest slew are simulated again with the cell's hand-written testbench, within 5% or 2 ps.",
        build.join("results").join(&corner.name).display()
    );
    tally.finish(&judging, method, args.target.report.as_deref())
}
