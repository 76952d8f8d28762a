use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

use super::CellResult;
use super::disable::DisableResult;
use super::grid::{self, FIXED_NS, FIXED_PCT};
use super::sweep::{StateResult, SweepResult, state_label, three_state_index};
use crate::ageing::AgeingRecord;
use crate::cell::{sdf_cond_text, when_text};
use crate::liberty::{Group, Item, Table, Value, format_number};

/// A table as written, with the figures of its selection and fixed points.
#[derive(Debug, Clone)]
pub struct WrittenTable {
    pub name: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    /// the side state of a conditional group, None for the group of the slowest state
    pub side: Option<Vec<(String, bool)>>,
    pub table: Table,
    pub selection_ratio: f64,
    pub fixed: Vec<FixedPoint>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct FixedPoint {
    pub slew_ns: f64,
    pub load_pf: f64,
    pub simulated_ns: f64,
    pub table_ns: f64,
    pub error_ns: f64,
    pub allowed_ns: f64,
}

impl FixedPoint {
    pub fn passed(&self) -> bool {
        self.error_ns.abs() <= self.allowed_ns
    }
    pub fn error_pct(&self) -> f64 {
        100.0 * self.error_ns / self.simulated_ns.abs().max(1e-12)
    }
}

/// The slowest side state at each point, and the slew of that same state.
pub fn slowest(values: &[(Vec<Vec<f64>>, Vec<Vec<f64>>)]) -> Result<(Vec<Vec<f64>>, Vec<Vec<f64>>)> {
    let Some((first, _)) = values.first() else { bail!("an arc has no side state") };
    let n1 = first.len();
    let n2 = first[0].len();
    let mut delay = vec![vec![f64::NAN; n2]; n1];
    let mut transition = vec![vec![f64::NAN; n2]; n1];
    for i in 0..n1 {
        for j in 0..n2 {
            let mut best: Option<usize> = None;
            for (k, (d, _)) in values.iter().enumerate() {
                if !d[i][j].is_finite() {
                    bail!("point {i},{j} of side state {k} was not simulated");
                }
                if best.is_none_or(|b| d[i][j] > values[b].0[i][j]) {
                    best = Some(k);
                }
            }
            let b = best.unwrap();
            delay[i][j] = values[b].0[i][j];
            transition[i][j] = values[b].1[i][j];
        }
    }
    Ok((delay, transition))
}

/// Selects the written grid of a sweep's delay and transition tables and judges their fixed
/// points: the slowest side state's first, then, where the sweep has more than one side state,
/// each state's own.
pub fn tables_of(sweep: &SweepResult) -> Result<Vec<WrittenTable>> {
    let lattice: Vec<_> = sweep.states.iter().map(|s| (s.delay.clone(), s.transition.clone())).collect();
    let fixed: Vec<_> = sweep.states.iter().map(|s| (s.fixed_delay.clone(), s.fixed_transition.clone())).collect();
    for state in &sweep.states {
        check_state(sweep, state)?;
    }
    let (delay, transition) = slowest(&lattice)?;
    let (fixed_delay, fixed_transition) = slowest(&fixed)?;
    let mut tables = written_pair(sweep, None, [&delay, &transition], [&fixed_delay, &fixed_transition]);

    if sweep.states.len() > 1 {
        for (index, state) in sweep.states.iter().enumerate() {
            if sweep.states[..index].iter().any(|other| other.side == state.side) {
                bail!("{} {}: side state {} is given twice", sweep.related_pin, sweep.timing_type, state_label(&state.side));
            }
            if !state.side.iter().map(|(pin, _)| pin).eq(sweep.states[0].side.iter().map(|(pin, _)| pin)) {
                bail!("{} {}: the side states name different pins", sweep.related_pin, sweep.timing_type);
            }
            when_text(&state.side)?;
            tables.extend(written_pair(
                sweep,
                Some(state.side.clone()),
                [&state.delay, &state.transition],
                [&state.fixed_delay, &state.fixed_transition],
            ));
        }
    }
    Ok(tables)
}

/// Refuses a state whose lattice or fixed points are short or hold a value that is not a number.
fn check_state(sweep: &SweepResult, state: &StateResult) -> Result<()> {
    let label = state_label(&state.side);
    let shapes = [
        ("delay", &state.delay, sweep.lattice_1.len(), sweep.lattice_2.len()),
        ("transition", &state.transition, sweep.lattice_1.len(), sweep.lattice_2.len()),
        ("fixed delay", &state.fixed_delay, sweep.fixed_1.len(), sweep.fixed_2.len()),
        ("fixed transition", &state.fixed_transition, sweep.fixed_1.len(), sweep.fixed_2.len()),
    ];
    for (what, values, rows, columns) in shapes {
        if values.len() != rows || values.iter().any(|row| row.len() != columns) {
            bail!("{} {}: side state {label} has no {rows} by {columns} {what}", sweep.related_pin, sweep.timing_type);
        }
        if values.iter().flatten().any(|value| !value.is_finite()) {
            bail!("{} {}: side state {label} has a {what} that is not a number", sweep.related_pin, sweep.timing_type);
        }
    }
    Ok(())
}

fn written_pair(sweep: &SweepResult, side: Option<Vec<(String, bool)>>, lattice: [&Vec<Vec<f64>>; 2], fixed: [&Vec<Vec<f64>>; 2]) -> Vec<WrittenTable> {
    let names = if sweep.output_rises { ["cell_rise", "rise_transition"] } else { ["cell_fall", "fall_transition"] };
    let kept_1 = grid::kit_positions(&sweep.grid_1, &sweep.lattice_1);
    let kept_2 = grid::kit_positions(&sweep.grid_2, &sweep.lattice_2);
    let mut tables = Vec::new();
    for ((name, values), fixed_values) in names.into_iter().zip(lattice).zip(fixed) {
        let (pick_1, pick_2, ratio) = grid::select(&sweep.lattice_1, &sweep.lattice_2, values, &kept_1, &kept_2);
        let table = grid::sub_table(&sweep.lattice_1, &sweep.lattice_2, values, &pick_1, &pick_2);
        let mut points = Vec::new();
        for (i, slew) in sweep.fixed_1.iter().enumerate() {
            for (j, load) in sweep.fixed_2.iter().enumerate() {
                let simulated = fixed_values[i][j];
                let interpolated = table.interpolate(*slew, *load);
                points.push(FixedPoint {
                    slew_ns: *slew,
                    load_pf: *load,
                    simulated_ns: simulated,
                    table_ns: interpolated,
                    error_ns: interpolated - simulated,
                    allowed_ns: grid::allowed(simulated, FIXED_PCT, FIXED_NS),
                });
            }
        }
        tables.push(WrittenTable {
            name: name.to_string(),
            related_pin: sweep.related_pin.clone(),
            timing_type: sweep.timing_type.clone(),
            timing_sense: sweep.timing_sense.clone(),
            side: side.clone(),
            table,
            selection_ratio: ratio,
            fixed: points,
        });
    }
    tables
}

/// The delay table of a disable run: slews selected from its lattice as for the other tables, and
/// the same delay at every load, since no capacitor loads the run. The loads are the three-state
/// index of the kit's grid with the output's own capacitance of that edge.
pub fn disable_table(result: &DisableResult, own_pf: f64) -> Result<WrittenTable> {
    let n = result.slews.len();
    if n < 2 || result.delays.len() != n || result.delays.iter().any(|d| !d.is_finite()) {
        bail!("{} {} to {}: {} disable delays at {} slews", result.cell, result.related_pin, result.output, result.delays.len(), n);
    }
    if result.fixed_slews.is_empty() || result.fixed_delays.len() != result.fixed_slews.len() || result.fixed_delays.iter().any(|d| !d.is_finite()) {
        bail!("{} {} to {}: the disable fixed points are incomplete", result.cell, result.related_pin, result.output);
    }
    if result.grid_2.len() < 2 || !(own_pf.is_finite() && own_pf > 0.0) {
        bail!("{} {}: no load grid, or an own capacitance of {own_pf} pF", result.cell, result.output);
    }

    if let Some(missing) = result.grid_1.iter().find(|g| !result.slews.contains(g)) {
        bail!("{} {} to {}: the kit's slew {missing} ns is not among the run's slews", result.cell, result.related_pin, result.output);
    }

    // two equal columns, so that only slews are picked
    let columns: Vec<Vec<f64>> = result.delays.iter().map(|d| vec![*d, *d]).collect();
    let kept_1 = grid::kit_positions(&result.grid_1, &result.slews);
    let (pick_1, _, ratio) = grid::select(&result.slews, &[0.0, 1.0], &columns, &kept_1, &[0, 1]);
    let index_2 = three_state_index(&result.grid_2, own_pf);
    let table = Table {
        index_1: pick_1.iter().map(|&i| result.slews[i]).collect(),
        index_2: index_2.clone(),
        values: pick_1.iter().map(|&i| vec![result.delays[i]; index_2.len()]).collect(),
    };

    let mut points = Vec::new();
    for (slew, simulated) in result.fixed_slews.iter().zip(&result.fixed_delays) {
        for load in [index_2[0], index_2[index_2.len() - 1]] {
            let interpolated = table.interpolate(*slew, load);
            points.push(FixedPoint {
                slew_ns: *slew,
                load_pf: load,
                simulated_ns: *simulated,
                table_ns: interpolated,
                error_ns: interpolated - simulated,
                allowed_ns: grid::allowed(*simulated, FIXED_PCT, FIXED_NS),
            });
        }
    }
    Ok(WrittenTable {
        name: if result.output_rises { "cell_rise" } else { "cell_fall" }.to_string(),
        related_pin: result.related_pin.clone(),
        timing_type: "three_state_disable".to_string(),
        timing_sense: result.timing_sense.clone(),
        side: None,
        table,
        selection_ratio: ratio,
        fixed: points,
    })
}

/// One line naming a fixed point's table, place and error.
pub fn describe(table: &WrittenTable, point: &FixedPoint) -> String {
    let when = match &table.side {
        Some(side) => format!(" when {}", when_text(side).unwrap_or_else(|_| state_label(side))),
        None => String::new(),
    };
    format!(
        "{} {}{when} {} at {:.4} ns, {:.5} pF: {:+.2}% ({:.2} ps, allowed {:.2} ps)",
        table.related_pin,
        table.timing_type,
        table.name,
        point.slew_ns,
        point.load_pf,
        point.error_pct(),
        point.error_ns * 1e3,
        point.allowed_ns * 1e3
    )
}

/// The worst fixed point of a set of tables: the one furthest over its own bound.
pub fn worst_fixed<'a>(tables: &'a [WrittenTable]) -> Option<(&'a WrittenTable, &'a FixedPoint)> {
    let mut worst: Option<(&WrittenTable, &FixedPoint)> = None;
    for table in tables {
        for point in &table.fixed {
            let ratio = point.error_ns.abs() / point.allowed_ns;
            if worst.is_none_or(|(_, w)| ratio > w.error_ns.abs() / w.allowed_ns) {
                worst = Some((table, point));
            }
        }
    }
    worst
}

fn quoted(text: &str) -> Value {
    Value::quoted(text)
}

fn number(x: f64) -> Value {
    Value::bare(&format_number(x))
}

fn list(values: &[f64]) -> Value {
    Value::quoted(&values.iter().map(|v| format_number(*v)).collect::<Vec<_>>().join(", "))
}

pub fn template_name(table: &Table) -> String {
    format!("delay_template_{}x{}", table.index_1.len(), table.index_2.len())
}

fn table_group(written: &WrittenTable) -> Group {
    let mut group = Group::new(&written.name, vec![quoted(&template_name(&written.table))]);
    group.push_complex("index_1", vec![list(&written.table.index_1)]);
    group.push_complex("index_2", vec![list(&written.table.index_2)]);
    let rows: Vec<Value> = written.table.values.iter().map(|row| list(row)).collect();
    group.push_complex("values", rows);
    group
}

pub struct CellGroup {
    pub group: Group,
    pub tables: Vec<WrittenTable>,
}

/// A cell group from measured results alone; `area` comes from the kit's LEF.
pub fn cell_group(result: &CellResult, area: f64) -> Result<CellGroup> {
    let mut cell = Group::new("cell", vec![quoted(&result.cell)]);
    cell.set_attr("area", number(area));
    if let Some(record) = &result.ageing {
        for (name, value) in ageing_attributes(record).with_context(|| format!("{} at {}", result.cell, result.corner))? {
            cell.set_attr(name, value);
        }
    }
    for (name, kind) in [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")] {
        let mut pg = Group::new("pg_pin", vec![quoted(name)]);
        pg.set_attr("pg_type", quoted(kind));
        pg.set_attr("voltage_name", quoted(name));
        cell.push_group(pg);
    }

    let capacitance: BTreeMap<&str, _> = result.capacitance.iter().map(|c| (c.pin.as_str(), c)).collect();
    let mut tables = Vec::new();
    for sweep in &result.sweeps {
        tables.extend(tables_of(sweep)?);
    }
    for run in &result.disable {
        let Some(own) = capacitance.get(run.output.as_str()) else {
            bail!("{}: the three-state output {} has no measured capacitance", result.cell, run.output)
        };
        tables.push(disable_table(run, if run.output_rises { own.rise_pf } else { own.fall_pf })?);
    }
    let max_slew = result.sweeps.iter().flat_map(|s| s.lattice_1.last()).fold(0.0_f64, |a, b| a.max(*b));
    let max_load = result.sweeps.iter().flat_map(|s| s.lattice_2.last()).fold(0.0_f64, |a, b| a.max(*b));

    for pin in &result.inputs {
        let Some(cap) = capacitance.get(pin.as_str()) else { bail!("{}: pin {pin} has no measured capacitance", result.cell) };
        let mut group = Group::new("pin", vec![quoted(pin)]);
        group.set_attr("direction", quoted("input"));
        group.set_attr("capacitance", number(cap.mean_pf()));
        group.set_attr("rise_capacitance", number(cap.rise_pf));
        group.set_attr("fall_capacitance", number(cap.fall_pf));
        group.set_attr("max_transition", number(max_slew));
        group.set_attr("related_ground_pin", quoted("VGND"));
        group.set_attr("related_power_pin", quoted("VPWR"));
        cell.push_group(group);
    }

    let mut output = Group::new("pin", vec![quoted(&result.output)]);
    output.set_attr("direction", quoted("output"));
    if let Some(cap) = capacitance.get(result.output.as_str()) {
        output.set_attr("capacitance", number(cap.mean_pf()));
        output.set_attr("rise_capacitance", number(cap.rise_pf));
        output.set_attr("fall_capacitance", number(cap.fall_pf));
    } else if result.three_state.is_some() {
        bail!("{}: the three-state output has no measured capacitance", result.cell);
    }
    output.set_attr("function", quoted(&format!("({})", result.function)));
    if let Some(three_state) = &result.three_state {
        output.set_attr("three_state", quoted(&format!("({three_state})")));
    }
    output.set_attr("max_capacitance", number(max_load));
    output.set_attr("max_transition", number(max_slew));
    output.set_attr("related_ground_pin", quoted("VGND"));
    output.set_attr("related_power_pin", quoted("VPWR"));

    // one group per arc and side state, the slowest state's first
    type Key = (String, String, String, Option<Vec<(String, bool)>>);
    let mut arcs: Vec<Key> = Vec::new();
    for table in &tables {
        let key = (table.related_pin.clone(), table.timing_type.clone(), table.timing_sense.clone(), table.side.clone());
        if !arcs.contains(&key) {
            arcs.push(key);
        }
    }
    for (related, kind, sense, side) in &arcs {
        let mut timing = Group::new("timing", vec![]);
        let mut members: Vec<&WrittenTable> = tables
            .iter()
            .filter(|t| &t.related_pin == related && &t.timing_type == kind && &t.timing_sense == sense && &t.side == side)
            .collect();
        let order = ["cell_fall", "cell_rise", "fall_transition", "rise_transition"];
        members.sort_by_key(|t| order.iter().position(|n| *n == t.name));
        for table in members {
            timing.push_group(table_group(table));
        }
        if kind == "three_state_disable" {
            for name in ["fall_transition", "rise_transition"] {
                let mut scalar = Group::new(name, vec![quoted("scalar")]);
                scalar.push_complex("values", vec![list(&[0.0])]);
                timing.push_group(scalar);
            }
        }
        timing.set_attr("related_pin", quoted(related));
        timing.set_attr("timing_sense", quoted(sense));
        timing.set_attr("timing_type", quoted(kind));
        if let Some(side) = side {
            timing.set_attr("sdf_cond", quoted(&sdf_cond_text(side)?));
            timing.set_attr("when", quoted(&when_text(side)?));
        }
        output.push_group(timing);
    }
    cell.push_group(output);
    Ok(CellGroup { group: cell, tables })
}

// ageing attributes

/// Cell attributes that state the ageing of an aged cell, with their Liberty types. The signal
/// probability is a string because a dc cell has none, and a library that joins sp and dc cells
/// needs one type for both.
pub const AGEING_ATTRIBUTES: [(&str, &str); 7] = [
    ("nbti_years", "float"),
    ("nbti_signal_probability", "string"),
    ("nbti_stress_temperature", "float"),
    ("nbti_stress_voltage", "float"),
    ("nbti_dvt_ref_mv", "float"),
    ("nbti_k", "float"),
    ("nbti_k_override", "string"),
];

/// The ageing attributes of a cell from its ageing record, in the order of `AGEING_ATTRIBUTES`;
/// nbti_k_override only when the run was given `--k`.
pub fn ageing_attributes(record: &AgeingRecord) -> Result<Vec<(&'static str, Value)>> {
    let figures = [
        ("years", record.years),
        ("stress temperature", record.stress_temp),
        ("stress supply", record.stress_vdd),
        ("dVt_ref", record.dvt_ref_mv),
        ("K", record.k_volts),
    ];
    if let Some((what, figure)) = figures.iter().find(|(_, figure)| !figure.is_finite()) {
        bail!("the {what} of the ageing record is {figure}, not a number");
    }
    let probability = match record.signal_probability {
        Some(probability) if (0.0..=1.0).contains(&probability) => probability.to_string(),
        Some(probability) => bail!("the signal probability of the ageing record is {probability}, outside 0 to 1"),
        None => "dc".to_string(),
    };

    let mut attributes = vec![
        ("nbti_years", number(record.years)),
        ("nbti_signal_probability", quoted(&probability)),
        ("nbti_stress_temperature", number(record.stress_temp)),
        ("nbti_stress_voltage", number(record.stress_vdd)),
        ("nbti_dvt_ref_mv", number(record.dvt_ref_mv)),
        ("nbti_k", number(record.k_volts)),
    ];
    if let Some(spec) = &record.k_override {
        if spec.contains(['"', '\\', '\n', '\r']) {
            bail!("the --k override {spec:?} of the ageing record cannot be written as a Liberty string");
        }
        attributes.push(("nbti_k_override", quoted(spec)));
    }
    Ok(attributes)
}

/// The first corner-wide field in which two ageing records of one corner differ.
pub fn ageing_difference(first: &AgeingRecord, other: &AgeingRecord) -> Option<String> {
    let figures = [
        ("nbti_years", first.years, other.years),
        ("nbti_stress_temperature", first.stress_temp, other.stress_temp),
        ("nbti_stress_voltage", first.stress_vdd, other.stress_vdd),
        ("nbti_dvt_ref_mv", first.dvt_ref_mv, other.dvt_ref_mv),
        ("nbti_k", first.k_volts, other.k_volts),
    ];
    if first.signal_probability != other.signal_probability {
        let text = |record: &AgeingRecord| record.signal_probability.map_or("dc".to_string(), |probability| probability.to_string());
        return Some(format!("nbti_signal_probability {} against {}", text(first), text(other)));
    }
    if let Some((name, left, right)) = figures.iter().find(|(_, left, right)| left != right) {
        return Some(format!("{name} {left} against {right}"));
    }
    if first.k_override != other.k_override {
        let text = |record: &AgeingRecord| record.k_override.clone().unwrap_or_else(|| "none".to_string());
        return Some(format!("nbti_k_override {} against {}", text(first), text(other)));
    }
    (first.assumptions != other.assumptions).then(|| "ageing assumptions".to_string())
}

/// Declares the ageing attributes of an aged library at the top of its library group, where the
/// kit keeps its own defines.
pub fn declare_ageing(library: &mut Group, attributes: &[(&str, Value)]) -> Result<()> {
    let mut defines = Vec::new();
    for (name, _) in attributes {
        let Some((_, kind)) = AGEING_ATTRIBUTES.iter().find(|(known, _)| known == name) else {
            bail!("{name} is not an ageing attribute");
        };
        defines.push(Item::Define(vec![Value::bare(name), Value::bare("cell"), Value::bare(kind)]));
    }
    library.items.splice(0..0, defines);
    Ok(())
}

/// Header attributes carried from the kit's Liberty of the same corner: conventions, units and conditions.
const HEADER_ATTRIBUTES: &[&str] = &[
    "delay_model",
    "time_unit",
    "voltage_unit",
    "leakage_power_unit",
    "current_unit",
    "pulling_resistance_unit",
    "default_operating_conditions",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
];

pub fn library_group(name: &str, kit: &Group, cells: Vec<Group>, tables: &[WrittenTable]) -> Result<Group> {
    crate::liberty::conventions(kit)?;
    crate::liberty::units(kit)?;
    let mut library = Group::new("library", vec![quoted(name)]);
    library.push_complex("technology", vec![Value::bare("cmos")]);
    for attribute in HEADER_ATTRIBUTES {
        match kit.attr(attribute) {
            Some(value) => library.set_attr(attribute, value.clone()),
            None => bail!("the kit's header has no {attribute}"),
        }
    }
    match kit.complex("capacitive_load_unit") {
        Some(values) => library.push_complex("capacitive_load_unit", values.to_vec()),
        None => bail!("the kit's header has no capacitive_load_unit"),
    }
    let conditions = kit
        .groups("operating_conditions")
        .next()
        .ok_or_else(|| anyhow::anyhow!("the kit's header has no operating_conditions"))?;
    library.push_group(conditions.clone());
    for item in &kit.items {
        if let Item::Complex { name, values } = item {
            let rail = values.first().map(|v| v.text.as_str()).unwrap_or("");
            if name == "voltage_map" && ["VPWR", "VGND", "VPB", "VNB"].contains(&rail) {
                library.push_complex("voltage_map", values.clone());
            }
        }
    }

    let mut sizes: Vec<(usize, usize)> = tables.iter().map(|t| (t.table.index_1.len(), t.table.index_2.len())).collect();
    sizes.sort_unstable();
    sizes.dedup();
    for (n1, n2) in sizes {
        let mut template = Group::new("lu_table_template", vec![quoted(&format!("delay_template_{n1}x{n2}"))]);
        template.set_attr("variable_1", quoted("input_net_transition"));
        template.set_attr("variable_2", quoted("total_output_net_capacitance"));
        let ones: Vec<f64> = (1..=n1).map(|k| k as f64).collect();
        let twos: Vec<f64> = (1..=n2).map(|k| k as f64).collect();
        template.push_complex("index_1", vec![list(&ones)]);
        template.push_complex("index_2", vec![list(&twos)]);
        library.push_group(template);
    }
    for cell in cells {
        library.push_group(cell);
    }
    Ok(library)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(simulated: f64, table: f64) -> FixedPoint {
        FixedPoint {
            slew_ns: 0.1,
            load_pf: 0.01,
            simulated_ns: simulated,
            table_ns: table,
            error_ns: table - simulated,
            allowed_ns: grid::allowed(simulated, FIXED_PCT, FIXED_NS),
        }
    }

    fn written(points: Vec<FixedPoint>, name: &str) -> WrittenTable {
        WrittenTable {
            name: name.to_string(),
            related_pin: "A".into(),
            timing_type: "combinational".into(),
            timing_sense: "negative_unate".into(),
            side: None,
            table: Table { index_1: vec![0.0, 1.0], index_2: vec![0.0, 1.0], values: vec![vec![0.0, 1.0], vec![2.0, 3.0]] },
            selection_ratio: 0.0,
            fixed: points,
        }
    }

    #[test]
    fn fixed_point_bound_is_five_percent_or_two_ps() {
        assert!(point(1.0, 1.0499).passed());
        assert!(!point(1.0, 1.0501).passed());
        assert!(!point(1.0, 0.9499).passed());
        assert!(point(0.010, 0.0119).passed());
        assert!(!point(0.010, 0.0121).passed());
    }

    #[test]
    fn slowest_state_wins_in_either_order() {
        let fast = (vec![vec![1.0]], vec![vec![10.0]]);
        let slow = (vec![vec![2.0]], vec![vec![20.0]]);
        for states in [vec![fast.clone(), slow.clone()], vec![slow.clone(), fast.clone()]] {
            let (delay, transition) = slowest(&states).unwrap();
            assert_eq!(delay[0][0], 2.0);
            assert_eq!(transition[0][0], 20.0, "the slew of the slowest state, not the largest slew");
        }
        let mixed = vec![(vec![vec![2.0]], vec![vec![5.0]]), (vec![vec![1.0]], vec![vec![50.0]])];
        assert_eq!(slowest(&mixed).unwrap().1[0][0], 5.0);
    }

    #[test]
    fn missing_point_or_state_fails() {
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[(vec![vec![f64::NAN]], vec![vec![1.0]])]).is_err());
    }

    #[test]
    fn worst_fixed_point_in_either_order() {
        let small = point(1.0, 1.01);
        let large = point(1.0, 0.97);
        let first = [written(vec![small.clone()], "cell_rise"), written(vec![large.clone()], "cell_fall")];
        let second = [written(vec![large.clone()], "cell_fall"), written(vec![small.clone()], "cell_rise")];
        for tables in [&first[..], &second[..]] {
            let (table, worst) = worst_fixed(tables).unwrap();
            assert_eq!(table.name, "cell_fall");
            assert_eq!(worst, &large);
        }
        assert!(worst_fixed(&[]).is_none());
    }

    #[test]
    fn fixed_point_compared_with_hand_interpolation() {
        // a 2 by 2 table whose corners all differ, at a third of the way in both axes:
        // (4/9) 1 + (2/9) 2 + (2/9) 4 + (1/9) 7 = 23/9
        let table = Table { index_1: vec![0.0, 3.0], index_2: vec![0.0, 3.0], values: vec![vec![1.0, 2.0], vec![4.0, 7.0]] };
        assert!((table.interpolate(1.0, 1.0) - 23.0 / 9.0).abs() < 1e-12);
    }
}
