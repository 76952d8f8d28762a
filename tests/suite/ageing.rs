use std::collections::BTreeMap;
use std::path::Path;

use scaledlib::ageing::{
    AgeingTable, aged_subckt, dc_stress_probabilities, k_volts, stress_probabilities,
    threshold_shift_mv,
};
use scaledlib::cell::{CellModel, MosKind, kit_spice_path, read_kit_subckt, read_subckt};

const FULL: &str = "sky130_fd_sc_hd__";

fn model(cell: &str) -> CellModel {
    let subckt = read_kit_subckt(&format!("{FULL}{cell}"))
        .unwrap_or_else(|error| panic!("{cell}: {error:#}"));
    CellModel::from_subckt(subckt).unwrap_or_else(|error| panic!("{cell}: {error:#}"))
}

fn kit_text() -> String {
    let path = kit_spice_path().expect("PDK_ROOT must be set");
    std::fs::read_to_string(&path).expect("kit netlist is readable")
}

fn alphas(cell: &str, signal: &[(&str, f64)], bus: f64) -> BTreeMap<String, f64> {
    let signal = signal
        .iter()
        .map(|(pin, value)| (pin.to_string(), *value))
        .collect();
    stress_probabilities(&model(cell), &signal, bus)
        .unwrap_or_else(|error| panic!("{cell}: {error:#}"))
        .into_iter()
        .collect()
}

fn assert_close(actual: f64, expected: f64, tolerance: f64, what: &str) {
    assert!(
        (actual - expected).abs() <= tolerance,
        "{what}: {actual} against {expected} (tolerance {tolerance})"
    );
}

fn table() -> AgeingTable {
    AgeingTable::load(
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("config/ageing.toml")
            .as_path(),
    )
    .unwrap_or_else(|error| panic!("{error:#}"))
}

// stress probability

fn enumerate(cases: &[(&str, f64)]) -> f64 {
    let vector = 0.5_f64.powi(cases[0].0.len() as i32);
    cases.iter().map(|(_, stressed)| vector * stressed).sum()
}

#[test]
fn einvn_1_stress_at_half() {
    let x0 = enumerate(&[("00", 1.0), ("01", 0.5), ("10", 0.0), ("11", 0.0)]);
    let x1 = enumerate(&[("00", 1.0), ("01", 0.0), ("10", 1.0), ("11", 0.0)]);
    let x3 = enumerate(&[("00", 1.0), ("01", 0.0), ("10", 1.0), ("11", 0.0)]);
    assert_eq!((x0, x1, x3), (0.375, 0.5, 0.5));

    let alphas = alphas("einvn_1", &[], 0.5);
    assert_eq!(alphas.len(), 3);
    assert_close(alphas["X0"], x0, 1e-12, "X0");
    assert_close(alphas["X1"], x1, 1e-12, "X1");
    assert_close(alphas["X3"], x3, 1e-12, "X3");
}

#[test]
fn einvn_1_stress_follows_bus_and_signals() {
    let a_low = 0.2;
    let te_b_high = 0.7;
    let bus = 0.9;
    let x0 = a_low * (1.0 - te_b_high) + a_low * te_b_high * bus;
    let x1 = 1.0 - te_b_high;
    let x3 = 1.0 - te_b_high;

    let alphas = alphas("einvn_1", &[("A", 1.0 - a_low), ("TE_B", te_b_high)], bus);
    assert_close(alphas["X0"], x0, 1e-12, "X0");
    assert_close(alphas["X1"], x1, 1e-12, "X1");
    assert_close(alphas["X3"], x3, 1e-12, "X3");

    let quiet_bus = self::alphas("einvn_1", &[], 0.0);
    assert_close(quiet_bus["X0"], 0.25, 1e-12, "X0 with the bus at 0");
    let busy_bus = self::alphas("einvn_1", &[], 1.0);
    assert_close(busy_bus["X0"], 0.5, 1e-12, "X0 with the bus at 1");
}

#[test]
fn pull_up_cut_off_from_the_bus_is_not_stressed() {
    let text = include_str!("../cases/ageing/einvn_split_enable.sp");
    let subckt = read_subckt(text, "einvn_split_enable").unwrap();
    let model = CellModel::from_subckt(subckt).unwrap();
    assert_eq!(model.three_state.as_deref(), Some("TE_B"));

    let signal = BTreeMap::from([("A".to_string(), 0.3), ("TE_B".to_string(), 0.6)]);
    for bus in [0.9, 0.2] {
        let alphas: BTreeMap<String, f64> = stress_probabilities(&model, &signal, bus)
            .unwrap()
            .into_iter()
            .collect();
        assert_eq!(alphas.len(), 4);
        // X0 and X2 whenever TE_B=0: 0.4
        assert_close(alphas["X0"], 0.4, 1e-12, "X0");
        assert_close(alphas["X2"], 0.4, 1e-12, "X2");
        // X3 only while driving with A=0, 0.4 * 0.7, as p1 and p2 float away from Z when off
        assert_close(
            alphas["X3"],
            0.28,
            1e-12,
            &format!("X3, bus at 1 for {bus}"),
        );
        // X4 while driving a 1, 0.4 * 0.7
        assert_close(alphas["X4"], 0.28, 1e-12, "X4");
    }
}

#[test]
fn nor3_1_stress_at_half() {
    let vectors = ["000", "001", "010", "011", "100", "101", "110", "111"];
    let stressed = |pattern: [f64; 8]| -> f64 {
        let cases: Vec<(&str, f64)> = vectors.iter().copied().zip(pattern).collect();
        enumerate(&cases)
    };
    let x2 = stressed([1.0, 1.0, 1.0, 1.0, 0.0, 0.0, 0.0, 0.0]);
    let x5 = stressed([1.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]);
    let x4 = stressed([1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]);
    assert_eq!((x2, x5, x4), (0.5, 0.25, 0.125));

    let alphas = alphas("nor3_1", &[], 0.5);
    assert_eq!(
        alphas.keys().collect::<Vec<_>>(),
        ["X2", "X4", "X5"].iter().collect::<Vec<_>>()
    );
    assert_close(alphas["X2"], x2, 1e-12, "X2 gate A");
    assert_close(alphas["X5"], x5, 1e-12, "X5 gate B");
    assert_close(alphas["X4"], x4, 1e-12, "X4 gate C");
}

#[test]
fn nor3_1_stress_with_unequal_signals() {
    let (a, b, c) = (0.1, 0.3, 0.6);

    let alphas = alphas("nor3_1", &[("A", a), ("B", b), ("C", c)], 0.5);
    assert_close(alphas["X2"], 1.0 - a, 1e-12, "X2");
    assert_close(alphas["X5"], (1.0 - a) * (1.0 - b), 1e-12, "X5");
    assert_close(alphas["X4"], (1.0 - a) * (1.0 - b) * (1.0 - c), 1e-12, "X4");
}

// the three-state buffers and the mux, by hand from their kit netlists

fn assert_alphas(cell: &str, alphas: &BTreeMap<String, f64>, hand: &[(&[&str], f64)]) {
    let count: usize = hand.iter().map(|(devices, _)| devices.len()).sum();
    assert_eq!(alphas.len(), count, "{cell}: {alphas:?}");
    for (devices, alpha) in hand {
        for device in *devices {
            assert_close(alphas[*device], *alpha, 1e-12, &format!("{cell} {device}"));
        }
    }
}

#[test]
fn einvp_2_stress_at_half_and_with_unequal_signals() {
    for (a_high, te_high, bus) in [(0.5, 0.5, 0.5), (0.8, 0.3, 0.9), (0.3, 0.8, 0.1)] {
        let alphas = alphas("einvp_2", &[("A", a_high), ("TE", te_high)], bus);
        // a_27_47# is TE inverted, and a disabled output joins a_215_309# to the bus through X2 and X6
        let pull_up = (1.0 - a_high) * te_high + (1.0 - a_high) * (1.0 - te_high) * bus;
        assert_alphas("einvp_2", &alphas, &[(&["X0", "X5"], te_high), (&["X7"], 1.0 - te_high), (&["X2", "X6"], pull_up)]);
    }
    assert_close(alphas("einvp_2", &[], 0.5)["X2"], 0.375, 1e-12, "einvp_2 X2 at half");
}

#[test]
fn ebufn_stress_at_half_and_with_unequal_signals() {
    let te_b_devices: &[&str] = &["X1", "X4", "X5", "X12", "X15", "X18", "X27", "X31", "X34"];
    let output_devices: &[&str] = &["X0", "X6", "X7", "X22", "X25", "X32", "X35", "X37"];
    for (a_high, te_b_high, bus) in [(0.5, 0.5, 0.5), (0.8, 0.3, 0.9), (0.3, 0.8, 0.1)] {
        // the inner node is A inverted; its PMOS meets VPWR when enabled and the bus when not
        let pull_up = a_high * (1.0 - te_b_high) + a_high * te_b_high * bus;
        let one = alphas("ebufn_1", &[("A", a_high), ("TE_B", te_b_high)], bus);
        assert_alphas("ebufn_1", &one, &[(&["X3", "X6"], 1.0 - te_b_high), (&["X5"], 1.0 - a_high), (&["X4"], pull_up)]);
        let eight = alphas("ebufn_8", &[("A", a_high), ("TE_B", te_b_high)], bus);
        assert_alphas("ebufn_8", &eight, &[(te_b_devices, 1.0 - te_b_high), (&["X17", "X20"], 1.0 - a_high), (output_devices, pull_up)]);
    }
    assert_close(alphas("ebufn_8", &[], 0.5)["X37"], 0.375, 1e-12, "ebufn_8 X37 at half");
}

#[test]
fn mux2i_1_stress_at_half_and_with_unequal_signals() {
    for (s_high, a0_high, a1_high) in [(0.5, 0.5, 0.5), (0.8, 0.3, 0.6), (0.2, 0.7, 0.1)] {
        let alphas = alphas("mux2i_1", &[("S", s_high), ("A0", a0_high), ("A1", a1_high)], 0.5);
        // the pass PMOS of the unselected input still sees Y through its series node
        let x2 = (1.0 - s_high) * (1.0 - a0_high) + s_high * (1.0 - a0_high) * (1.0 - a1_high);
        let x7 = s_high * (1.0 - a1_high) + (1.0 - s_high) * (1.0 - a1_high) * (1.0 - a0_high);
        assert_alphas("mux2i_1", &alphas, &[(&["X0", "X1"], 1.0 - s_high), (&["X4"], s_high), (&["X2"], x2), (&["X7"], x7)]);
    }
    assert_close(alphas("mux2i_1", &[], 0.5)["X7"], 0.375, 1e-12, "mux2i_1 X7 at half");
}

#[test]
fn stress_is_in_device_order() {
    let names: Vec<String> = stress_probabilities(&model("nor3_1"), &BTreeMap::new(), 0.5)
        .unwrap()
        .into_iter()
        .map(|(name, _)| name)
        .collect();
    assert_eq!(names, ["X2", "X4", "X5"]);
}

#[test]
fn dc_stresses_every_pmos() {
    for cell in ["einvn_1", "nor3_1"] {
        let model = model(cell);
        let pmos: Vec<String> = model
            .subckt
            .devices
            .iter()
            .filter(|device| device.kind == MosKind::Pmos)
            .map(|device| device.name.clone())
            .collect();
        let dc = dc_stress_probabilities(&model);
        assert_eq!(
            dc.iter().map(|(name, _)| name.clone()).collect::<Vec<_>>(),
            pmos
        );
        assert!(dc.iter().all(|(_, alpha)| *alpha == 1.0), "{cell}: {dc:?}");
    }
}

#[test]
fn probability_limits() {
    let model = model("einvn_1");
    let signal = |value: f64| BTreeMap::from([("A".to_string(), value)]);
    for value in [0.0, 1.0] {
        assert!(stress_probabilities(&model, &signal(value), 0.5).is_ok());
        assert!(stress_probabilities(&model, &BTreeMap::new(), value).is_ok());
    }
    for value in [-1e-9, 1.0 + 1e-9, f64::NAN] {
        assert!(
            stress_probabilities(&model, &signal(value), 0.5).is_err(),
            "{value}"
        );
        assert!(
            stress_probabilities(&model, &BTreeMap::new(), value).is_err(),
            "{value}"
        );
    }
}

#[test]
fn signal_for_unknown_pin_fails() {
    let model = model("einvn_1");
    for pin in ["B", "Z", "VPWR", "a"] {
        let signal = BTreeMap::from([(pin.to_string(), 0.5)]);
        assert!(stress_probabilities(&model, &signal, 0.5).is_err(), "{pin}");
    }
}

// ageing table and threshold shift

#[test]
fn table_rows_follow_stated_scaling() {
    let boltzmann_ev = 8.617e-5;
    let activation_ev = 0.13;
    let kelvin = |celsius: f64| celsius + 273.15;
    let scaled = |temp_c: f64, vdd: f64| {
        50.0 * (-activation_ev / boltzmann_ev * (1.0 / kelvin(temp_c) - 1.0 / kelvin(100.0))).exp()
            * (vdd / 1.8).powi(4)
    };

    let table = table();
    assert_eq!(table.rows.len(), 4);
    for (temp_c, vdd, listed) in [
        (100.0, 1.95, 68.9),
        (100.0, 1.80, 50.0),
        (100.0, 1.60, 31.2),
        (25.0, 1.80, 18.1),
    ] {
        let stored = table.dvt_ref_mv(temp_c, vdd).unwrap();
        assert_eq!(stored, listed);
        assert_close(
            stored,
            scaled(temp_c, vdd),
            0.1,
            &format!("{temp_c} C {vdd} V"),
        );
    }
    assert!(table.assumptions.contains("not measurements"));
}

#[test]
fn missing_condition_is_refused_by_name() {
    let error = format!("{:#}", table().dvt_ref_mv(25.0, 1.6).unwrap_err());
    assert!(error.contains("25 C, 1.6 V"), "{error}");
}

#[test]
fn missing_or_garbled_table_fails() {
    assert!(AgeingTable::load(Path::new("config/nokit_ageing.toml")).is_err());
    assert!(AgeingTable::parse("assumptions = \"a\"\n[[row]]\ntemp_c = 100\nvdd = 1.8\n").is_err());
    assert!(AgeingTable::parse("assumptions = \"a\"\n[[row]\n").is_err());
}

#[test]
fn override_changes_the_shift() {
    let table = table().with_override("100,1.80=80").unwrap();
    assert_eq!(table.dvt_ref_mv(100.0, 1.8).unwrap(), 80.0);
    assert_eq!(table.dvt_ref_mv(100.0, 1.95).unwrap(), 68.9);
    assert!(self::table().with_override("100,1.8O=80").is_err());
}

#[test]
fn einvn_1_x0_shift_at_ten_years() {
    assert_close(threshold_shift_mv(50.0, 0.375, 10.0), 42.46, 0.05, "X0");
}

#[test]
fn einvn_1_x1_x3_shift_at_ten_years() {
    assert_close(
        threshold_shift_mv(50.0, 0.5, 10.0),
        44.54,
        0.05,
        "X1 and X3",
    );
}

#[test]
fn einvn_1_shifts_at_three_years() {
    assert_close(threshold_shift_mv(50.0, 0.375, 3.0), 34.7, 0.05, "X0");
    assert_close(threshold_shift_mv(50.0, 0.5, 3.0), 36.4, 0.05, "X1 and X3");
}

#[test]
fn dc_shift_at_ten_years_is_the_reference() {
    assert_close(threshold_shift_mv(50.0, 1.0, 10.0), 50.0, 1e-9, "dc");
    assert_eq!(threshold_shift_mv(50.0, 0.0, 10.0), 0.0);
}

#[test]
fn shift_exponent_is_one_sixth() {
    let x0 = threshold_shift_mv(50.0, 0.375, 10.0);
    let x1 = threshold_shift_mv(50.0, 0.5, 10.0);
    assert!((x0 - 30.6).abs() > 5.0, "{x0}");
    assert!((x1 - 35.4).abs() > 5.0, "{x1}");
    assert_close(
        threshold_shift_mv(50.0, 1.0, 640.0),
        100.0,
        1e-9,
        "64 times the reference time",
    );
}

#[test]
fn k_of_the_reference_row() {
    let k = k_volts(50.0);
    assert_close(k, 1.916e-3, 1.916e-3 * 1e-3, "K");
    assert_close(
        k * (10.0 * 3.156e7_f64).powf(1.0 / 6.0),
        0.05,
        1e-12,
        "K t_ref^(1/6)",
    );
}

// aged subcircuit

fn einvn_1_shifts() -> Vec<(String, f64)> {
    vec![
        ("X0".to_string(), 42.46),
        ("X1".to_string(), 44.54),
        ("X3".to_string(), 36.45),
    ]
}

fn source_lines(text: &str) -> Vec<Vec<String>> {
    text.lines()
        .filter(|line| line.starts_with("Vnbti"))
        .map(|line| line.split_whitespace().map(str::to_string).collect())
        .collect()
}

#[test]
fn aged_einvn_1_puts_a_source_on_every_pmos_gate() {
    let cell = format!("{FULL}einvn_1");
    let kit = kit_text();
    let fresh = read_subckt(&kit, &cell).unwrap();
    let aged = aged_subckt(&kit, &cell, &einvn_1_shifts()).unwrap();

    assert!(aged.starts_with(&format!(".subckt {cell} A TE_B VGND VNB VPB VPWR Z\n")));
    assert!(aged.trim_end().ends_with(".ends"));

    let sources = source_lines(&aged);
    let pmos: Vec<_> = fresh
        .devices
        .iter()
        .filter(|device| device.kind == MosKind::Pmos)
        .collect();
    assert_eq!(sources.len(), pmos.len());
    for (index, (device, shift)) in pmos.iter().zip(einvn_1_shifts()).enumerate() {
        assert_eq!(device.name, shift.0);
        let source = &sources[index];
        let net = format!("{}_nbti{index}", device.gate);
        assert_eq!(source.len(), 5, "{source:?}");
        assert_eq!(source[0], format!("Vnbti{index}"));
        assert_eq!(source[1], net);
        assert_eq!(source[2], device.gate);
        assert_eq!(source[3], "DC");
        let volts: f64 = source[4].parse().unwrap();
        assert_close(volts, shift.1 * 1e-3, 0.5e-6, &device.name);

        let comment = format!(
            "* {} pfet gate {}: {:.2} mV",
            device.name, device.gate, shift.1
        );
        let position = aged.find(&comment).unwrap_or_else(|| panic!("{comment}"));
        assert!(
            aged[position..]
                .lines()
                .nth(1)
                .unwrap()
                .starts_with(&format!("Vnbti{index} "))
        );

        let line = aged
            .lines()
            .find(|line| line.starts_with(&format!("{} ", device.name)))
            .unwrap();
        let tokens: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(tokens[1], device.drain);
        assert_eq!(tokens[2], net);
        assert_eq!(tokens[3], device.source);
        assert_eq!(tokens[4], device.body);
        assert_eq!(tokens[5], device.model);
        assert_eq!(
            aged.matches(&net).count(),
            2,
            "{net} joins the source and one device"
        );
    }
}

#[test]
fn aged_einvn_1_keeps_nmos_lines() {
    let cell = format!("{FULL}einvn_1");
    let kit = kit_text();
    let fresh = read_subckt(&kit, &cell).unwrap();
    let aged = aged_subckt(&kit, &cell, &einvn_1_shifts()).unwrap();

    let start = kit.find(&format!(".subckt {cell} ")).unwrap();
    let block = &kit[start..start + kit[start..].find(".ends").unwrap()];
    for device in fresh
        .devices
        .iter()
        .filter(|device| device.kind == MosKind::Nmos)
    {
        let line = block
            .lines()
            .find(|line| line.starts_with(&format!("{} ", device.name)))
            .unwrap();
        assert!(aged.lines().any(|aged_line| aged_line == line), "{line}");
    }
    let devices = aged.lines().filter(|line| line.starts_with('X')).count();
    assert_eq!(devices, fresh.devices.len());
}

#[test]
fn aged_shift_errors() {
    let cell = format!("{FULL}einvn_1");
    let kit = kit_text();
    let with = |extra: (&str, f64)| {
        let mut shifts = einvn_1_shifts();
        shifts.push((extra.0.to_string(), extra.1));
        shifts
    };

    let nmos = aged_subckt(&kit, &cell, &with(("X2", 10.0))).unwrap_err();
    assert!(format!("{nmos:#}").contains("NMOS"), "{nmos:#}");
    let unknown = aged_subckt(&kit, &cell, &with(("X9", 10.0))).unwrap_err();
    assert!(format!("{unknown:#}").contains("X9"), "{unknown:#}");
    let twice = aged_subckt(&kit, &cell, &with(("X1", 10.0))).unwrap_err();
    assert!(format!("{twice:#}").contains("X1"), "{twice:#}");

    let mut missing = einvn_1_shifts();
    missing.remove(1);
    let error = aged_subckt(&kit, &cell, &missing).unwrap_err();
    assert!(format!("{error:#}").contains("X1"), "{error:#}");

    for bad in [-1e-9, f64::NAN, f64::INFINITY] {
        let mut shifts = einvn_1_shifts();
        shifts[0].1 = bad;
        assert!(aged_subckt(&kit, &cell, &shifts).is_err(), "{bad}");
    }
    let mut zero = einvn_1_shifts();
    zero[0].1 = 0.0;
    assert!(aged_subckt(&kit, &cell, &zero).is_ok());

    assert!(aged_subckt(&kit, &format!("{FULL}nokit"), &einvn_1_shifts()).is_err());
}

#[test]
fn aged_net_collision_fails() {
    let text = "\
.subckt cell A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 A_nbti0 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
";
    let error = aged_subckt(text, "cell", &[("X0".to_string(), 40.0)]).unwrap_err();
    assert!(format!("{error:#}").contains("A_nbti0"), "{error:#}");
}

#[test]
fn aged_continuation_lines_are_joined() {
    let text = "\
.subckt cell A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
";
    let aged = aged_subckt(text, "cell", &[("X0".to_string(), 40.0)]).unwrap();
    assert!(
        aged.contains("\nX0 Y A_nbti0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"),
        "{aged}"
    );
    assert!(
        aged.contains("\n* X0 pfet gate A: 40.00 mV\nVnbti0 A_nbti0 A DC 0.040000\n.ends\n"),
        "{aged}"
    );
}
