use std::collections::BTreeMap;
use std::path::Path;

use scaledlib::cell::{
    Arc, CellModel, Level, MAX_INPUTS, MosKind, Sense, Subckt, TimingType, Transition,
    kit_spice_path, read_kit_subckt, read_subckt, read_subckt_file,
};

const FULL: &str = "sky130_fd_sc_hd__";

fn model(cell: &str) -> CellModel {
    let subckt = read_kit_subckt(&format!("{FULL}{cell}"))
        .unwrap_or_else(|error| panic!("{cell}: {error:#}"));
    CellModel::from_subckt(subckt).unwrap_or_else(|error| panic!("{cell}: {error:#}"))
}

/// The kit's text of one subcircuit, from its .subckt line to its .ends line.
fn kit_block(cell: &str) -> String {
    let path = kit_spice_path().expect("PDK_ROOT must be set");
    let text = std::fs::read_to_string(&path).expect("kit netlist is readable");
    let start = text
        .find(&format!(".subckt {FULL}{cell} "))
        .unwrap_or_else(|| panic!("{cell} is in the kit"));
    let end = start + text[start..].find(".ends").expect(".ends") + ".ends".len();
    text[start..end].to_string()
}

fn error_of<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    format!("{:#}", result.expect_err("an error is expected"))
}

// liberty expressions

fn evaluate_expression(text: &str, values: &BTreeMap<String, bool>) -> bool {
    let tokens: Vec<String> = {
        let mut tokens = Vec::new();
        let mut chars = text.chars().peekable();
        while let Some(&next) = chars.peek() {
            if next.is_whitespace() {
                chars.next();
            } else if "!&|()".contains(next) {
                tokens.push(next.to_string());
                chars.next();
            } else if next.is_ascii_alphanumeric() || next == '_' {
                let mut name = String::new();
                while let Some(&letter) = chars.peek() {
                    if !(letter.is_ascii_alphanumeric() || letter == '_') {
                        break;
                    }
                    name.push(letter);
                    chars.next();
                }
                tokens.push(name);
            } else {
                panic!("unexpected {next:?} in {text}");
            }
        }
        tokens
    };

    fn or(tokens: &[String], at: &mut usize, values: &BTreeMap<String, bool>) -> bool {
        let mut value = and(tokens, at, values);
        while tokens.get(*at).map(String::as_str) == Some("|") {
            *at += 1;
            value |= and(tokens, at, values);
        }
        value
    }
    fn and(tokens: &[String], at: &mut usize, values: &BTreeMap<String, bool>) -> bool {
        let mut value = unary(tokens, at, values);
        while tokens.get(*at).map(String::as_str) == Some("&") {
            *at += 1;
            value &= unary(tokens, at, values);
        }
        value
    }
    fn unary(tokens: &[String], at: &mut usize, values: &BTreeMap<String, bool>) -> bool {
        let token = tokens.get(*at).expect("expression ends early").clone();
        *at += 1;
        match token.as_str() {
            "!" => !unary(tokens, at, values),
            "(" => {
                let value = or(tokens, at, values);
                assert_eq!(tokens.get(*at).map(String::as_str), Some(")"));
                *at += 1;
                value
            }
            "0" => false,
            "1" => true,
            name => *values
                .get(name)
                .unwrap_or_else(|| panic!("unknown pin {name}")),
        }
    }

    let mut at = 0;
    let value = or(&tokens, &mut at, values);
    assert_eq!(at, tokens.len(), "trailing tokens in {text}");
    value
}

#[test]
fn expression_evaluator() {
    let values: BTreeMap<String, bool> = [("A0", false), ("A1", true), ("S", true)]
        .map(|(name, value)| (name.to_string(), value))
        .into();
    assert!(!evaluate_expression("(!A0 & !S) | (!A1 & S)", &values));
    assert!(evaluate_expression("(!A0&!S) | (A1&S)", &values));
    assert!(evaluate_expression("!(A0 | !A1)", &values));
}

// expected models

fn transition(input_rises: bool, output_rises: bool, side: &[(&str, bool)]) -> Transition {
    Transition {
        input_rises,
        output_rises,
        side: side
            .iter()
            .map(|(name, value)| (name.to_string(), *value))
            .collect(),
    }
}

fn arc(
    output: &str,
    related_pin: &str,
    timing_type: TimingType,
    timing_sense: Sense,
    transitions: Vec<Transition>,
) -> Arc {
    Arc {
        related_pin: related_pin.to_string(),
        output: output.to_string(),
        timing_type,
        timing_sense,
        transitions,
    }
}

const RISE: bool = true;
const FALL: bool = false;

use Sense::{NegativeUnate, PositiveUnate};
use TimingType::{Combinational, ThreeStateDisable, ThreeStateEnable};

struct Expected {
    cell: &'static str,
    ports: &'static [&'static str],
    inputs: &'static [&'static str],
    output: &'static str,
    function: &'static str,
    three_state: Option<&'static str>,
    /// the architecture's form of the function, compared by value
    table_function: &'static str,
    arcs: Vec<Arc>,
}

fn ebufn(cell: &'static str) -> Expected {
    Expected {
        cell,
        ports: &["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"],
        inputs: &["A", "TE_B"],
        output: "Z",
        function: "A",
        three_state: Some("TE_B"),
        table_function: "A",
        arcs: vec![
            arc(
                "Z",
                "A",
                Combinational,
                PositiveUnate,
                vec![
                    transition(RISE, RISE, &[("TE_B", false)]),
                    transition(FALL, FALL, &[("TE_B", false)]),
                ],
            ),
            arc(
                "Z",
                "TE_B",
                ThreeStateEnable,
                NegativeUnate,
                vec![
                    transition(FALL, FALL, &[("A", false)]),
                    transition(FALL, RISE, &[("A", true)]),
                ],
            ),
            arc(
                "Z",
                "TE_B",
                ThreeStateDisable,
                PositiveUnate,
                vec![
                    transition(RISE, RISE, &[("A", false)]),
                    transition(RISE, FALL, &[("A", true)]),
                ],
            ),
        ],
    }
}

fn expected() -> Vec<Expected> {
    vec![
        ebufn("ebufn_1"),
        ebufn("ebufn_8"),
        Expected {
            cell: "einvp_2",
            ports: &["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"],
            inputs: &["A", "TE"],
            output: "Z",
            function: "!A",
            three_state: Some("!TE"),
            table_function: "!A",
            arcs: vec![
                arc(
                    "Z",
                    "A",
                    Combinational,
                    NegativeUnate,
                    vec![
                        transition(RISE, FALL, &[("TE", true)]),
                        transition(FALL, RISE, &[("TE", true)]),
                    ],
                ),
                arc(
                    "Z",
                    "TE",
                    ThreeStateEnable,
                    PositiveUnate,
                    vec![
                        transition(RISE, RISE, &[("A", false)]),
                        transition(RISE, FALL, &[("A", true)]),
                    ],
                ),
                arc(
                    "Z",
                    "TE",
                    ThreeStateDisable,
                    NegativeUnate,
                    vec![
                        transition(FALL, FALL, &[("A", false)]),
                        transition(FALL, RISE, &[("A", true)]),
                    ],
                ),
            ],
        },
        Expected {
            cell: "einvn_1",
            ports: &["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"],
            inputs: &["A", "TE_B"],
            output: "Z",
            function: "!A",
            three_state: Some("TE_B"),
            table_function: "!A",
            arcs: vec![
                arc(
                    "Z",
                    "A",
                    Combinational,
                    NegativeUnate,
                    vec![
                        transition(RISE, FALL, &[("TE_B", false)]),
                        transition(FALL, RISE, &[("TE_B", false)]),
                    ],
                ),
                arc(
                    "Z",
                    "TE_B",
                    ThreeStateEnable,
                    NegativeUnate,
                    vec![
                        transition(FALL, RISE, &[("A", false)]),
                        transition(FALL, FALL, &[("A", true)]),
                    ],
                ),
                arc(
                    "Z",
                    "TE_B",
                    ThreeStateDisable,
                    PositiveUnate,
                    vec![
                        transition(RISE, FALL, &[("A", false)]),
                        transition(RISE, RISE, &[("A", true)]),
                    ],
                ),
            ],
        },
        Expected {
            cell: "nor3_1",
            ports: &["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"],
            inputs: &["A", "B", "C"],
            output: "Y",
            function: "!A&!B&!C",
            three_state: None,
            table_function: "!A & !B & !C",
            arcs: vec![
                arc(
                    "Y",
                    "A",
                    Combinational,
                    NegativeUnate,
                    vec![
                        transition(RISE, FALL, &[("B", false), ("C", false)]),
                        transition(FALL, RISE, &[("B", false), ("C", false)]),
                    ],
                ),
                arc(
                    "Y",
                    "B",
                    Combinational,
                    NegativeUnate,
                    vec![
                        transition(RISE, FALL, &[("A", false), ("C", false)]),
                        transition(FALL, RISE, &[("A", false), ("C", false)]),
                    ],
                ),
                arc(
                    "Y",
                    "C",
                    Combinational,
                    NegativeUnate,
                    vec![
                        transition(RISE, FALL, &[("A", false), ("B", false)]),
                        transition(FALL, RISE, &[("A", false), ("B", false)]),
                    ],
                ),
            ],
        },
        Expected {
            cell: "mux2i_1",
            ports: &["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"],
            inputs: &["A0", "A1", "S"],
            output: "Y",
            function: "(!A0&!S) | (!A1&S)",
            three_state: None,
            table_function: "(!A0 & !S) | (!A1 & S)",
            arcs: vec![
                arc(
                    "Y",
                    "A0",
                    Combinational,
                    NegativeUnate,
                    vec![
                        transition(RISE, FALL, &[("A1", false), ("S", false)]),
                        transition(FALL, RISE, &[("A1", false), ("S", false)]),
                        transition(RISE, FALL, &[("A1", true), ("S", false)]),
                        transition(FALL, RISE, &[("A1", true), ("S", false)]),
                    ],
                ),
                arc(
                    "Y",
                    "A1",
                    Combinational,
                    NegativeUnate,
                    vec![
                        transition(RISE, FALL, &[("A0", false), ("S", true)]),
                        transition(FALL, RISE, &[("A0", false), ("S", true)]),
                        transition(RISE, FALL, &[("A0", true), ("S", true)]),
                        transition(FALL, RISE, &[("A0", true), ("S", true)]),
                    ],
                ),
                arc(
                    "Y",
                    "S",
                    Combinational,
                    PositiveUnate,
                    vec![
                        transition(RISE, RISE, &[("A0", true), ("A1", false)]),
                        transition(FALL, FALL, &[("A0", true), ("A1", false)]),
                    ],
                ),
                arc(
                    "Y",
                    "S",
                    Combinational,
                    NegativeUnate,
                    vec![
                        transition(RISE, FALL, &[("A0", false), ("A1", true)]),
                        transition(FALL, RISE, &[("A0", false), ("A1", true)]),
                    ],
                ),
            ],
        },
    ]
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|name| name.to_string()).collect()
}

// kit cells

#[test]
fn ports_inputs_and_output() {
    for expected in expected() {
        let model = model(expected.cell);
        assert_eq!(
            model.subckt.ports,
            names(expected.ports),
            "{}",
            expected.cell
        );
        assert_eq!(model.inputs, names(expected.inputs), "{}", expected.cell);
        assert_eq!(model.output, expected.output, "{}", expected.cell);
    }
}

#[test]
fn function_and_three_state_strings() {
    for expected in expected() {
        let model = model(expected.cell);
        assert_eq!(model.function, expected.function, "{}", expected.cell);
        assert_eq!(
            model.three_state.as_deref(),
            expected.three_state,
            "{}",
            expected.cell
        );
    }
}

#[test]
fn function_and_three_state_by_value() {
    for expected in expected() {
        let model = model(expected.cell);
        let vectors = model.vectors();
        assert_eq!(vectors.len(), 1 << expected.inputs.len());
        let mut driven = 0;
        for vector in vectors {
            let values: BTreeMap<String, bool> = vector.0.iter().cloned().collect();
            let level = model.output_level(&vector.0).unwrap();
            let floating = level == Level::Z;
            match &model.three_state {
                Some(condition) => assert_eq!(
                    evaluate_expression(condition, &values),
                    floating,
                    "{} three_state at {vector:?}",
                    expected.cell
                ),
                None => assert!(!floating, "{} floats at {vector:?}", expected.cell),
            }
            if floating {
                continue;
            }
            driven += 1;
            let high = level == Level::One;
            assert_eq!(
                evaluate_expression(&model.function, &values),
                high,
                "{} at {vector:?}",
                expected.cell
            );
            assert_eq!(
                evaluate_expression(expected.table_function, &values),
                high,
                "{} table function at {vector:?}",
                expected.cell
            );
        }
        assert!(driven > 0, "{}", expected.cell);
    }
}

#[test]
fn arcs_senses_and_side_states() {
    for expected in expected() {
        let model = model(expected.cell);
        let summary = |arcs: &[Arc]| -> Vec<(String, &'static str, &'static str)> {
            arcs.iter()
                .map(|arc| {
                    (
                        arc.related_pin.clone(),
                        arc.timing_type.liberty_name(),
                        arc.timing_sense.liberty_name(),
                    )
                })
                .collect()
        };
        assert_eq!(
            summary(&model.arcs),
            summary(&expected.arcs),
            "{}",
            expected.cell
        );
        assert_eq!(model.arcs, expected.arcs, "{}", expected.cell);
    }
}

#[test]
fn arcs_agree_with_evaluation() {
    // every transition is replayed through the switch-level model
    for expected in expected() {
        let model = model(expected.cell);
        for arc in &model.arcs {
            for case in &arc.transitions {
                let vector = |related: bool| {
                    let mut vector = case.side.clone();
                    vector.push((arc.related_pin.clone(), related));
                    vector
                };
                let before = model.output_level(&vector(!case.input_rises)).unwrap();
                let after = model.output_level(&vector(case.input_rises)).unwrap();
                let (from, to) = match (arc.timing_type, case.output_rises) {
                    (TimingType::ThreeStateEnable, true) => (Level::Z, Level::One),
                    (TimingType::ThreeStateEnable, false) => (Level::Z, Level::Zero),
                    (TimingType::ThreeStateDisable, true) => (Level::Zero, Level::Z),
                    (TimingType::ThreeStateDisable, false) => (Level::One, Level::Z),
                    (TimingType::Combinational, true) => (Level::Zero, Level::One),
                    (TimingType::Combinational, false) => (Level::One, Level::Zero),
                };
                assert_eq!(
                    (before, after),
                    (from, to),
                    "{} {arc:?} {case:?}",
                    expected.cell
                );
            }
        }
    }
}

#[test]
fn einvn_1_devices() {
    let subckt = read_kit_subckt("sky130_fd_sc_hd__einvn_1").unwrap();
    assert_eq!(subckt.devices.len(), 6);
    let x0 = &subckt.devices[0];
    assert_eq!(
        (
            x0.name.as_str(),
            x0.drain.as_str(),
            x0.gate.as_str(),
            x0.source.as_str(),
            x0.body.as_str()
        ),
        ("X0", "a_204_297#", "A", "Z", "VPB")
    );
    assert_eq!(x0.model, "sky130_fd_pr__pfet_01v8_hvt");
    assert_eq!(x0.kind, MosKind::Pmos);
    assert!(
        (x0.w_um - 1.0).abs() < 1e-12 && (x0.l_um - 0.15).abs() < 1e-12,
        "{x0:?}"
    );
    let x4 = &subckt.devices[4];
    assert_eq!(x4.kind, MosKind::Nmos);
    assert!((x4.w_um - 0.42).abs() < 1e-12, "{x4:?}");
    let x5 = &subckt.devices[5];
    assert!((x5.w_um - 0.65).abs() < 1e-12, "{x5:?}");
}

#[test]
fn einvn_1_inner_nets() {
    let model = model("einvn_1");
    let vector = |a: bool, te_b: bool| vec![("A".to_string(), a), ("TE_B".to_string(), te_b)];

    let enabled = model.evaluate(&vector(false, false)).unwrap();
    assert_eq!(enabled["a_27_47#"], Level::One);
    assert_eq!(enabled["a_204_297#"], Level::One);
    assert_eq!(enabled["Z"], Level::One);
    assert_eq!(enabled["VPWR"], Level::One);
    assert_eq!(enabled["VGND"], Level::Zero);

    let disabled = model.evaluate(&vector(false, true)).unwrap();
    assert_eq!(disabled["a_27_47#"], Level::Zero);
    assert_eq!(disabled["a_204_297#"], Level::Z);
    assert_eq!(disabled["a_286_47#"], Level::Z);
    assert_eq!(disabled["Z"], Level::Z);
}

#[test]
fn vector_errors() {
    let model = model("einvn_1");
    let message = error_of(model.evaluate(&[("A".to_string(), true)]));
    assert!(message.contains("no value for input TE_B"), "{message}");
    let message = error_of(model.evaluate(&[
        ("A".to_string(), true),
        ("TE_B".to_string(), true),
        ("B".to_string(), false),
    ]));
    assert!(message.contains("B, which is not an input"), "{message}");
    let message = error_of(model.evaluate(&[
        ("A".to_string(), true),
        ("TE_B".to_string(), true),
        ("A".to_string(), false),
    ]));
    assert!(message.contains("input A twice"), "{message}");
}

// netlist errors

#[test]
fn missing_cell() {
    let message = error_of(read_kit_subckt("sky130_fd_sc_hd__nokit_1"));
    assert!(
        message.contains("sky130_fd_sc_hd__nokit_1 is not in the netlist"),
        "{message}"
    );
    let message = error_of(read_kit_subckt("einvn_1"));
    assert!(
        message.contains("einvn_1 is not in the netlist"),
        "{message}"
    );
}

#[test]
fn missing_netlist_file() {
    let message = error_of(read_subckt_file(
        Path::new("nokit/missing.spice"),
        "sky130_fd_sc_hd__einvn_1",
    ));
    assert!(
        message.contains("cannot read nokit/missing.spice"),
        "{message}"
    );
}

#[test]
fn resistor_model_is_refused() {
    let text = kit_block("einvn_1").replace(
        "X2 VGND a_27_47# a_286_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X2 VGND a_286_47# sky130_fd_pr__res_generic_po w=480000u l=45000u",
    );
    let message = error_of(read_subckt(&text, "sky130_fd_sc_hd__einvn_1"));
    assert!(message.contains("line 4:"), "{message}");
    assert!(
        message.contains("model sky130_fd_pr__res_generic_po of X2 is not one of"),
        "{message}"
    );
}

#[test]
fn nokit_model_is_refused() {
    let text = kit_block("einvn_1").replace(
        "X4 a_27_47# TE_B VGND VNB sky130_fd_pr__nfet_01v8",
        "X4 a_27_47# TE_B VGND VNB nokit_nfet",
    );
    let message = error_of(read_subckt(&text, "sky130_fd_sc_hd__einvn_1"));
    assert!(message.contains("line 6:"), "{message}");
    assert!(message.contains("model nokit_nfet of X4"), "{message}");
}

#[test]
fn other_elements_are_refused() {
    let text = kit_block("einvn_1").replace(".ends", "R1 Z VGND 1k\n.ends");
    let message = error_of(read_subckt(&text, "sky130_fd_sc_hd__einvn_1"));
    assert!(
        message.contains("line 8: element R1 is not a MOSFET"),
        "{message}"
    );

    let text = kit_block("einvn_1").replace(".ends", ".param nokit=1\n.ends");
    let message = error_of(read_subckt(&text, "sky130_fd_sc_hd__einvn_1"));
    assert!(
        message.contains("line 8: .param inside subcircuit"),
        "{message}"
    );
}

#[test]
fn garbled_device_lines() {
    let block = kit_block("einvn_1");
    let cases = [
        (
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 l=150000u",
            "device X5 has no w=",
        ),
        (
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u",
            "device X5 has no l=",
        ),
        (
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000x l=150000u",
            "value 650000x of X5 is not a positive number",
        ),
        (
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u w=650000u l=150000u",
            "parameter w of X5 is given twice",
        ),
        (
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u nf=2",
            "parameter nf of X5 is not supported",
        ),
        (
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "X5 a_286_47# A Z sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "device X5 has 3 nets",
        ),
        (
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w= l=150000u",
            "parameter w= of X5 is not key=value",
        ),
        (
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=-650000u l=150000u",
            "value -650000u of X5 is not a positive number",
        ),
        (
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "X5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX5 a_286_47# A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "line 8: device X5 of sky130_fd_sc_hd__einvn_1 is defined a second time",
        ),
        (".ends", "", "has no .ends"),
    ];
    for (original, garbled, wanted) in cases {
        assert!(block.contains(original), "{original}");
        let text = block.replace(original, garbled);
        let message = error_of(read_subckt(&text, "sky130_fd_sc_hd__einvn_1"));
        assert!(message.contains(wanted), "{wanted}: {message}");
    }

    let text = format!("{block}\n{block}");
    let message = error_of(read_subckt(&text, "sky130_fd_sc_hd__einvn_1"));
    assert!(
        message.contains("line 9: subcircuit sky130_fd_sc_hd__einvn_1 is defined a second time"),
        "{message}"
    );
}

#[test]
fn continuation_and_comments() {
    let text = "\
* made-up cell
.subckt inv A VGND VNB
+ VPB VPWR
* pull-up
+ Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1
+ l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
";
    let subckt = read_subckt(text, "inv").unwrap();
    assert_eq!(
        subckt.ports,
        names(&["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    );
    assert_eq!(subckt.devices.len(), 2);
    assert_eq!(subckt.devices[0].kind, MosKind::Pmos);
    assert!((subckt.devices[0].l_um - 0.15).abs() < 1e-12);
    let model = CellModel::from_subckt(subckt).unwrap();
    assert_eq!(
        (model.function.as_str(), model.three_state.clone()),
        ("!A", None)
    );

    let message = error_of(read_subckt("+ A\n.subckt inv A\n.ends\n", "inv"));
    assert!(
        message.contains("line 1: continuation with no line before it"),
        "{message}"
    );
}

// switch-level errors

fn hand_written(name: &str, ports: &str, devices: &[&str]) -> Subckt {
    let text = format!(".subckt {name} {ports}\n{}\n.ends\n", devices.join("\n"));
    read_subckt(&text, name).unwrap_or_else(|error| panic!("{name}: {error:#}"))
}

const N: &str = "VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15";
const P: &str = "VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15";

#[test]
fn hand_written_fight() {
    // an inverter whose output also has an NMOS to ground that is always on
    let subckt = hand_written(
        "fight",
        "A VGND VNB VPB VPWR Y",
        &[
            &format!("XP Y A VPWR {P}"),
            &format!("XN Y A VGND {N}"),
            &format!("XF Y VPWR VGND {N}"),
        ],
    );
    let message = error_of(CellModel::from_subckt(subckt));
    assert!(
        message.contains("joined to both VPWR and VGND for A=0"),
        "{message}"
    );
    assert!(message.contains("Y"), "{message}");
}

#[test]
fn kit_nor3_1_with_a_fight() {
    // X4 turned into an NMOS: A=0 B=0 C=1 then pulls Y up and down at once
    let text = kit_block("nor3_1").replace(
        "X4 Y C a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt",
        "X4 Y C a_109_297# VPB sky130_fd_pr__nfet_01v8",
    );
    let subckt = read_subckt(&text, "sky130_fd_sc_hd__nor3_1").unwrap();
    let message = error_of(CellModel::from_subckt(subckt));
    assert!(message.contains("sky130_fd_sc_hd__nor3_1"), "{message}");
    assert!(
        message.contains("joined to both VPWR and VGND for A=0 B=0 C=1"),
        "{message}"
    );
}

#[test]
fn unresolvable_loop() {
    // a cross-coupled pair that no input sets, read by an output inverter
    let subckt = hand_written(
        "latch",
        "A VGND VNB VPB VPWR Y",
        &[
            &format!("XP1 Q QB VPWR {P}"),
            &format!("XN1 Q QB VGND {N}"),
            &format!("XP2 QB Q VPWR {P}"),
            &format!("XN2 QB Q VGND {N}"),
            &format!("XP3 M A VPWR {P}"),
            &format!("XN3 M Q VGND {N}"),
            &format!("XP4 Y M VPWR {P}"),
            &format!("XN4 Y M VGND {N}"),
        ],
    );
    let message = error_of(CellModel::from_subckt(subckt));
    assert!(message.contains("do not resolve"), "{message}");
    assert!(message.contains("Q") && message.contains("QB"), "{message}");
}

#[test]
fn floating_gate() {
    // inner net N gates the output stage but is driven only while A=1
    let subckt = hand_written(
        "floating",
        "A VGND VNB VPB VPWR Y",
        &[
            &format!("XN1 N A VGND {N}"),
            &format!("XP2 Y N VPWR {P}"),
            &format!("XN2 Y N VGND {N}"),
        ],
    );
    let message = error_of(CellModel::from_subckt(subckt));
    assert!(
        message.contains("gate N of device XP2 floats for A=0"),
        "{message}"
    );
}

#[test]
fn port_roles() {
    let two_outputs = hand_written(
        "two",
        "A VGND VNB VPB VPWR Y W",
        &[
            &format!("XP Y A VPWR {P}"),
            &format!("XN Y A VGND {N}"),
            &format!("XQ W A VPWR {P}"),
            &format!("XM W A VGND {N}"),
        ],
    );
    let message = error_of(CellModel::from_subckt(two_outputs));
    assert!(
        message.contains("exactly one output is expected, found 2 (Y, W)"),
        "{message}"
    );

    let unused = hand_written(
        "unused",
        "A B VGND VNB VPB VPWR Y",
        &[&format!("XP Y A VPWR {P}"), &format!("XN Y A VGND {N}")],
    );
    let message = error_of(CellModel::from_subckt(unused));
    assert!(
        message.contains("port B connects to no device"),
        "{message}"
    );

    let pass = hand_written(
        "pass",
        "A B VGND VNB VPB VPWR Y",
        &[&format!("XN Y B A {N}"), &format!("XP Y A VPWR {P}")],
    );
    let message = error_of(CellModel::from_subckt(pass));
    assert!(
        message.contains("port A is both a gate and a drain or source"),
        "{message}"
    );

    let no_ground = hand_written(
        "noground",
        "A VNB VPB VPWR Y",
        &[&format!("XP Y A VPWR {P}"), &format!("XN Y A GND {N}")],
    );
    let message = error_of(CellModel::from_subckt(no_ground));
    assert!(message.contains("supply port VGND is missing"), "{message}");
}

#[test]
fn input_count_limit() {
    // a NOR of n inputs: series PMOS stack, parallel NMOS
    let nor = |count: usize| -> Subckt {
        let inputs: Vec<String> = (0..count).map(|index| format!("I{index}")).collect();
        let mut devices = Vec::new();
        for (index, input) in inputs.iter().enumerate() {
            let upper = if index == 0 {
                "VPWR".to_string()
            } else {
                format!("S{index}")
            };
            let lower = if index + 1 == count {
                "Y".to_string()
            } else {
                format!("S{}", index + 1)
            };
            devices.push(format!("XP{index} {lower} {input} {upper} {P}"));
            devices.push(format!("XN{index} Y {input} VGND {N}"));
        }
        let device_lines: Vec<&str> = devices.iter().map(String::as_str).collect();
        hand_written(
            &format!("nor{count}"),
            &format!("{} VGND VNB VPB VPWR Y", inputs.join(" ")),
            &device_lines,
        )
    };

    let model = CellModel::from_subckt(nor(MAX_INPUTS)).unwrap();
    let expected: Vec<String> = (0..MAX_INPUTS).map(|index| format!("!I{index}")).collect();
    assert_eq!(model.function, expected.join("&"));
    assert_eq!(model.arcs.len(), MAX_INPUTS);

    let message = error_of(CellModel::from_subckt(nor(MAX_INPUTS + 1)));
    assert!(
        message.contains(&format!(
            "{} inputs, more than the {MAX_INPUTS}",
            MAX_INPUTS + 1
        )),
        "{message}"
    );
}

#[test]
fn model_serialises() {
    let model = model("mux2i_1");
    let text = serde_json::to_string(&model).unwrap();
    let back: CellModel = serde_json::from_str(&text).unwrap();
    assert_eq!(back, model);
}
