use crate::common;

use std::path::{Path, PathBuf};

use scaledlib::histogram::{
    BIN_COUNT, Bins, Class, ClassSummary, Corner, Quantity, SignoffMedian, Slot, bin_edges, load, median, parse_median_text, read_reference,
    slot, summarise, write_histograms,
};

const HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps";

fn close(value: f64, expected: f64, tolerance: f64) -> bool {
    (value - expected).abs() <= tolerance
}

fn class(summaries: &[ClassSummary], name: &str) -> ClassSummary {
    summaries.iter().find(|summary| summary.class.to_string() == name).unwrap_or_else(|| panic!("no class {name}")).clone()
}

// hand-made rows of two classes of one timing type, each error by hand
//   delay: 110/100 +10, 80/100 -20, 103/100 +3, 40/100 -60, 150/100 +50
//   slew:  50/40 +25, 30/40 -25, 45/50 -10, 63/60 +5
const SMALL: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps
x,A-Y,combinational,cell_rise,0 0,110,100
x,A-Y,combinational,cell_fall,0 0,80,100
x,A-Y,combinational,cell_rise,0 1,103,100
x,A-Y,combinational,cell_fall,1 1,40,100
x,A-Y,combinational,cell_rise,1 1,150,100
x,A-Y,combinational,rise_transition,0 0,50,40
x,A-Y,combinational,fall_transition,0 0,30,40
x,A-Y,combinational,rise_transition,0 1,45,50
x,A-Y,combinational,fall_transition,0 1,63,60
";

fn signoff(corner: &str, median_pct: f64, entries: usize) -> SignoffMedian {
    SignoffMedian { item: format!("{corner}/plain"), corner: corner.to_string(), median_pct, entries }
}

fn report_json(items: &[(&str, &str)]) -> String {
    let items: Vec<serde_json::Value> = items.iter().map(|(name, text)| serde_json::json!({"name": name, "status": "pass", "text": text})).collect();
    serde_json::json!({"version": "1.6c", "name": "fresh", "checks": {"reference": {"status": "pass", "items": items}}}).to_string()
}

/// A signoff folder with the given reference files and report.
fn signoff_dir(name: &str, csvs: &[(&str, &str)], report: &str) -> PathBuf {
    let dir = common::run_dir("histogram", name);
    std::fs::create_dir_all(dir.join("models")).unwrap();
    for (corner, text) in csvs {
        std::fs::write(dir.join("models").join(format!("reference.{corner}.csv")), text).unwrap();
    }
    std::fs::write(dir.join("report.json"), report).unwrap();
    dir
}

// binning

#[test]
fn bins_at_an_edge_and_just_past_each_end() {
    assert_eq!(BIN_COUNT, 40);
    assert_eq!(bin_edges(0), (-50.0, -47.5));
    assert_eq!(bin_edges(39), (47.5, 50.0));

    assert_eq!(slot(-50.0), Slot::Bin(0));
    assert_eq!(slot(-50.000001), Slot::Below);
    assert_eq!(slot(49.999999), Slot::Bin(39));
    assert_eq!(slot(50.0), Slot::Above);
    assert_eq!(slot(50.000001), Slot::Above);
    assert_eq!(slot(-1e9), Slot::Below);

    // an inner edge belongs to the bin above it
    assert_eq!(slot(0.0), Slot::Bin(20));
    assert_eq!(slot(-0.000001), Slot::Bin(19));
    assert_eq!(slot(2.5), Slot::Bin(21));
    assert_eq!(slot(2.499999), Slot::Bin(20));
    assert_eq!(slot(-47.5), Slot::Bin(1));
    assert_eq!(slot(47.5), Slot::Bin(39));
}

#[test]
fn overflow_bins_are_counted() {
    let bins = Bins::of(&[-50.1, -50.0, -80.0, 50.0, 120.0, 49.9, 0.0]);
    assert_eq!(bins.below, 2);
    assert_eq!(bins.above, 2);
    assert_eq!(bins.counts[0], 1);
    assert_eq!(bins.counts[39], 1);
    assert_eq!(bins.counts[20], 1);
    assert_eq!(bins.total(), 7);
}

// medians

#[test]
fn median_of_odd_and_even_counts() {
    assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
    assert_eq!(median(&[1.0, 3.0, 2.0]).unwrap(), 2.0);
    assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
    assert_eq!(median(&[1.0, 2.0, 4.0, 3.0]).unwrap(), 2.5);
    assert_eq!(median(&[-7.0]).unwrap(), -7.0);
    assert!(median(&[]).is_err());
    assert!(median(&[1.0, f64::NAN]).is_err());
}

#[test]
fn class_medians_of_a_small_file_by_hand() {
    let points = read_reference(SMALL, "small").unwrap();
    assert_eq!(points.len(), 9);
    let summaries = summarise(&points).unwrap();
    assert_eq!(summaries.len(), 2);
    assert_eq!(summaries[0].class, Class { timing_type: "combinational".into(), quantity: Quantity::Delay });

    // delay: |error| 3 10 20 50 60, signed -60 -20 3 10 50
    let delay = class(&summaries, "combinational delay");
    assert_eq!(delay.points, 5);
    assert!(close(delay.median_abs_pct, 20.0, 1e-9), "{delay:?}");
    assert!(close(delay.median_signed_pct, 3.0, 1e-9), "{delay:?}");
    assert_eq!((delay.bins.below, delay.bins.above), (1, 1));

    // slew: |error| 5 10 25 25, signed -25 -10 5 25
    let slew = class(&summaries, "combinational slew");
    assert_eq!(slew.points, 4);
    assert!(close(slew.median_abs_pct, 17.5, 1e-9), "{slew:?}");
    assert!(close(slew.median_signed_pct, -2.5, 1e-9), "{slew:?}");
    assert_eq!((slew.bins.below, slew.bins.above), (0, 0));
    assert_eq!(slew.bins.counts[30], 1, "+25 % is the lower edge of bin 30");
    assert_eq!(slew.bins.counts[10], 1, "-25 % is the lower edge of bin 10");
}

#[test]
fn columns_may_come_in_another_order() {
    let text = "kit_ps,own_ps,index,table,timing_type,arc,cell\n100,90,0 0,cell_rise,combinational,A-Y,x\n100,90,0 0,fall_transition,combinational,A-Y,x\n";
    let points = read_reference(text, "reordered").unwrap();
    assert!(close(points[0].error_pct, -10.0, 1e-9), "{points:?}");
}

// refused inputs

#[test]
fn a_garbled_line_fails() {
    let short = format!("{HEADER}\nx,A-Y,combinational,cell_rise,0 0,110,100\nx,A-Y,combinational,cell_rise,110,100\n");
    let error = read_reference(&short, "short").unwrap_err().to_string();
    assert!(error.contains("line 3") && error.contains("garbled"), "{error}");

    let word = format!("{HEADER}\nx,A-Y,combinational,cell_rise,0 0,1l0,100\n");
    let error = read_reference(&word, "word").unwrap_err().to_string();
    assert!(error.contains("own_ps") && error.contains("1l0"), "{error}");

    let quoted = format!("{HEADER}\n\"x,y\",A-Y,combinational,cell_rise,0 0,100\n");
    assert!(read_reference(&quoted, "quoted").is_err());

    let empty_line = format!("{HEADER}\nx,A-Y,combinational,cell_rise,0 0,110,100\n\nx,A-Y,combinational,rise_transition,0 0,110,100\n");
    assert!(read_reference(&empty_line, "empty line").is_err());

    let table = format!("{HEADER}\nx,A-Y,combinational,rise_power,0 0,110,100\n");
    assert!(read_reference(&table, "table").is_err());

    let zero_kit = format!("{HEADER}\nx,A-Y,combinational,cell_rise,0 0,110,0\n");
    assert!(read_reference(&zero_kit, "zero kit").is_err());

    let infinite = format!("{HEADER}\nx,A-Y,combinational,cell_rise,0 0,inf,100\n");
    assert!(read_reference(&infinite, "infinite").is_err());
}

#[test]
fn a_missing_column_fails() {
    let text = "cell,arc,timing_type,table,index,own_ps\nx,A-Y,combinational,cell_rise,0 0,110\n";
    let error = read_reference(text, "no kit").unwrap_err().to_string();
    assert!(error.contains("kit_ps"), "{error}");

    let twice = "cell,arc,timing_type,table,index,own_ps,kit_ps,kit_ps\nx,A-Y,combinational,cell_rise,0 0,110,100,100\n";
    assert!(read_reference(twice, "twice").is_err());
}

#[test]
fn an_empty_file_fails() {
    assert!(read_reference("", "empty").is_err());
    assert!(read_reference(&format!("{HEADER}\n"), "header only").is_err());
}

#[test]
fn a_missing_class_fails() {
    let delay_only = format!("{HEADER}\nx,A-Y,combinational,cell_rise,0 0,110,100\nx,A-Y,combinational,cell_fall,0 0,90,100\n");
    let points = read_reference(&delay_only, "delay only").unwrap();
    let error = summarise(&points).unwrap_err().to_string();
    assert!(error.contains("combinational slew"), "{error}");
}

#[test]
fn the_median_text_of_signoff() {
    let text = "12.086 % (at most 25), the median of 1845 entries; sky130_fd_sc_hd__ebufn_8 is furthest, at 31.4%";
    assert_eq!(parse_median_text(text).unwrap(), (12.086, 1845));
    assert!(parse_median_text("12.086 (at most 25), the median of 1845 entries").is_err());
    assert!(parse_median_text("twelve % (at most 25), the median of 1845 entries").is_err());
    assert!(parse_median_text("12.086 % (at most 25), the median of many entries").is_err());
    assert!(parse_median_text("12.086 % (at most 25)").is_err());
}

// agreement with signoff

#[test]
fn the_median_against_signoff() {
    let points = read_reference(SMALL, "small").unwrap();

    // |error| over all nine rows: 3 5 10 10 20 25 25 50 60, median 20
    for (given, passes) in [(20.0, true), (20.009, true), (19.991, true), (20.011, false), (19.989, false), (40.0, false), (10.0, false)] {
        let result = Corner::new("tt", Path::new("small"), &points, signoff("tt", given, 9));
        assert_eq!(result.is_ok(), passes, "signoff's median {given}: {:?}", result.err());
        if let Ok(corner) = result {
            assert!(close(corner.median_abs_pct, 20.0, 1e-9));
        }
    }

    let error = Corner::new("tt", Path::new("small"), &points, signoff("tt", 20.0, 8)).unwrap_err().to_string();
    assert!(error.contains("8 entries"), "{error}");
}

#[test]
fn a_corner_missing_in_the_report_fails() {
    let report = report_json(&[("ss/plain", "20.000 % (at most 25), the median of 9 entries")]);
    let dir = signoff_dir("corner_missing", &[("tt", SMALL), ("ss", SMALL)], &report);
    let error = format!("{:#}", load(&dir).unwrap_err());
    assert!(error.contains("no reference item for corner tt"), "{error}");

    // and the other way round
    let report = report_json(&[("ss/plain", "20.000 % (at most 25), the median of 9 entries"), ("tt/plain", "20.000 % (at most 25), the median of 9 entries")]);
    let dir = signoff_dir("csv_missing", &[("ss", SMALL)], &report);
    let error = format!("{:#}", load(&dir).unwrap_err());
    assert!(error.contains("no reference.tt.csv"), "{error}");
}

#[test]
fn a_broken_report_fails() {
    let csvs = [("tt", SMALL)];
    let no_section = serde_json::json!({"version": "1.6c", "name": "fresh", "checks": {}}).to_string();
    assert!(load(&signoff_dir("no_section", &csvs, &no_section)).is_err());
    assert!(load(&signoff_dir("not_json", &csvs, "{\"checks\": ")).is_err());
    let garbled = report_json(&[("tt/plain", "the median is small")]);
    assert!(load(&signoff_dir("garbled_text", &csvs, &garbled)).is_err());
    let twice = report_json(&[("tt/plain", "20.000 % (at most 25), the median of 9 entries"), ("tt/extracted", "20.000 % (at most 10), the median of 9 entries")]);
    assert!(load(&signoff_dir("two_items", &csvs, &twice)).is_err());

    let dir = signoff_dir("no_report", &csvs, "");
    std::fs::remove_file(dir.join("report.json")).unwrap();
    assert!(load(&dir).is_err());

    let good = report_json(&[("tt/plain", "20.000 % (at most 25), the median of 9 entries")]);
    let (run, corners) = load(&signoff_dir("good", &csvs, &good)).unwrap();
    assert_eq!(run, "signoff 1.6c run 'fresh'");
    assert_eq!(corners.len(), 1);
}

#[test]
fn unequal_classes_across_corners_fail() {
    let three_state = format!("{SMALL}x,TE_B-Z,three_state_enable,cell_rise,0 0,110,100\nx,TE_B-Z,three_state_enable,rise_transition,0 0,110,100\n");
    let report = report_json(&[
        ("ss/plain", "20.000 % (at most 25), the median of 9 entries"),
        ("tt/plain", "10.000 % (at most 25), the median of 11 entries"),
    ]);
    let error = format!("{:#}", load(&signoff_dir("unequal_classes", &[("tt", &three_state), ("ss", SMALL)], &report)).unwrap_err());
    assert!(error.contains("classes"), "{error}");
}

// the copies of signoff's last run

#[test]
fn the_fixture_run() {
    let fixtures = common::root("tests/fixtures/signoff");
    let out = common::run_dir("histogram", "fixture_run");
    let corners = write_histograms(&fixtures, &out, "fixture-test").unwrap();
    assert_eq!(corners.iter().map(|corner| corner.name.as_str()).collect::<Vec<_>>(), ["ss_100C_1v60", "tt_025C_1v80"]);

    // class medians from a separate calculation of the same files
    let expected = [
        ("tt_025C_1v80", "combinational delay", 785, 10.085627, -8.699773, 28),
        ("tt_025C_1v80", "combinational slew", 638, 11.413905, -9.620392, 15),
        ("tt_025C_1v80", "three_state_enable delay", 233, 19.859142, -19.859142, 6),
        ("tt_025C_1v80", "three_state_enable slew", 189, 24.049897, -24.049897, 11),
        ("ss_100C_1v60", "combinational delay", 1049, 22.312980, -22.312980, 91),
        ("ss_100C_1v60", "combinational slew", 804, 19.594915, -19.594915, 35),
        ("ss_100C_1v60", "three_state_enable delay", 347, 24.292523, -24.292523, 14),
        ("ss_100C_1v60", "three_state_enable slew", 260, 30.957711, -30.957711, 27),
    ];
    for (corner_name, class_name, points, median_abs, median_signed, below) in expected {
        let corner = corners.iter().find(|corner| corner.name == corner_name).unwrap();
        let summary = class(&corner.classes, class_name);
        assert_eq!(summary.points, points, "{corner_name} {class_name}");
        assert!(close(summary.median_abs_pct, median_abs, 1e-5), "{corner_name} {summary:?}");
        assert!(close(summary.median_signed_pct, median_signed, 1e-5), "{corner_name} {summary:?}");
        assert_eq!((summary.bins.below, summary.bins.above), (below, 0), "{corner_name} {class_name}");
        assert_eq!(summary.bins.total(), points);
    }
    let tt = corners.iter().find(|corner| corner.name == "tt_025C_1v80").unwrap();
    assert_eq!(tt.points, 1845);
    assert!(close(tt.median_abs_pct, 12.086, 0.001), "{}", tt.line());

    for corner in ["tt_025C_1v80", "ss_100C_1v60"] {
        let csv = fixtures.join(format!("models/reference.{corner}.csv")).display().to_string();
        let report = fixtures.join("report.json").display().to_string();
        for kind in ["svg", "md"] {
            let text = std::fs::read_to_string(out.join(format!("histogram.{corner}.{kind}"))).unwrap();
            assert!(text.contains(&csv) && text.contains(&report), "{corner}.{kind} does not name its files");
            assert!(text.contains("fixture-test") && (text.contains("run &apos;fresh&apos;") || text.contains("run 'fresh'")), "{corner}.{kind}");
        }
        let svg = std::fs::read_to_string(out.join(format!("histogram.{corner}.svg"))).unwrap();
        assert!(svg.starts_with("<svg") && svg.trim_end().ends_with("</svg>"));
        assert_eq!(svg.matches("three_state_enable slew:").count(), 1);
    }
}
