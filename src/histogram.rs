use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use plotters::prelude::*;

pub const BIN_WIDTH_PCT: f64 = 2.5;
pub const LOW_PCT: f64 = -50.0;
pub const HIGH_PCT: f64 = 50.0;
pub const BIN_COUNT: usize = 40;

/// Largest difference, in percentage points, between the median of |error| over a corner's
/// rows and the median that signoff's reference check reports for that corner.
pub const AGREEMENT_PCT: f64 = 0.01;

const COLUMNS: [&str; 7] = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"];

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Quantity {
    Delay,
    Slew,
}

impl Quantity {
    fn of_table(table: &str) -> Option<Quantity> {
        match table {
            "cell_rise" | "cell_fall" => Some(Quantity::Delay),
            "rise_transition" | "fall_transition" => Some(Quantity::Slew),
            _ => None,
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Class {
    pub timing_type: String,
    pub quantity: Quantity,
}

impl std::fmt::Display for Class {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let quantity = match self.quantity {
            Quantity::Delay => "delay",
            Quantity::Slew => "slew",
        };
        write!(f, "{} {quantity}", self.timing_type)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub class: Class,
    pub error_pct: f64,
}

/// Rows of a signoff reference CSV, each as its error (own - kit) / kit in percent.
pub fn read_reference(text: &str, source: &str) -> Result<Vec<Point>> {
    let mut lines = text.lines().enumerate();
    let (_, header) = lines.next().with_context(|| format!("{source} is empty"))?;
    let names: Vec<&str> = header.split(',').map(str::trim).collect();
    let mut column = [0usize; COLUMNS.len()];
    for (slot, wanted) in column.iter_mut().zip(COLUMNS) {
        let found: Vec<usize> = names.iter().enumerate().filter(|(_, name)| **name == wanted).map(|(index, _)| index).collect();
        match found[..] {
            [index] => *slot = index,
            [] => bail!("{source}: no column {wanted} in the header '{header}'"),
            _ => bail!("{source}: column {wanted} appears {} times in the header", found.len()),
        }
    }
    let [_, _, timing_type, table, _, own, kit] = column;

    let mut points = Vec::new();
    for (number, line) in lines {
        let line_number = number + 1;
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();

        // signoff writes no quoted field, so a quote means a line this reader would split wrongly
        if line.contains('"') || fields.len() != names.len() {
            bail!("{source} line {line_number}: garbled, {} fields where the header has {}: '{line}'", fields.len(), names.len());
        }
        let number_at = |index: usize| -> Result<f64> {
            let text = fields[index];
            let value: f64 = text.parse().with_context(|| format!("{source} line {line_number}: {} is '{text}', not a number", names[index]))?;
            if !value.is_finite() {
                bail!("{source} line {line_number}: {} is {text}", names[index]);
            }
            Ok(value)
        };
        let own_ps = number_at(own)?;
        let kit_ps = number_at(kit)?;
        if kit_ps == 0.0 {
            bail!("{source} line {line_number}: the kit's value is 0, so the row has no relative error");
        }
        let quantity = Quantity::of_table(fields[table])
            .with_context(|| format!("{source} line {line_number}: table '{}' is neither a delay nor a slew table", fields[table]))?;
        if fields[timing_type].is_empty() {
            bail!("{source} line {line_number}: no timing type");
        }
        let class = Class { timing_type: fields[timing_type].to_string(), quantity };
        points.push(Point { class, error_pct: 100.0 * (own_ps - kit_ps) / kit_ps });
    }
    if points.is_empty() {
        bail!("{source} has a header and no row");
    }
    Ok(points)
}

pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
        bail!("no median of {} values, or of values that are not all numbers", values.len());
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Slot {
    Below,
    Bin(usize),
    Above,
}

/// Bins are closed below and open above, so exactly -50 % is drawn and exactly +50 % is not.
pub fn slot(error_pct: f64) -> Slot {
    if error_pct < LOW_PCT {
        return Slot::Below;
    }
    if error_pct >= HIGH_PCT {
        return Slot::Above;
    }
    let mut index = (((error_pct - LOW_PCT) / BIN_WIDTH_PCT).floor() as usize).min(BIN_COUNT - 1);

    // the division can land one bin off next to an edge
    while index > 0 && error_pct < bin_edges(index).0 {
        index -= 1;
    }
    while index + 1 < BIN_COUNT && error_pct >= bin_edges(index).1 {
        index += 1;
    }
    Slot::Bin(index)
}

pub fn bin_edges(index: usize) -> (f64, f64) {
    (LOW_PCT + index as f64 * BIN_WIDTH_PCT, LOW_PCT + (index + 1) as f64 * BIN_WIDTH_PCT)
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Bins {
    pub counts: Vec<usize>,
    pub below: usize,
    pub above: usize,
}

impl Bins {
    pub fn of(errors_pct: &[f64]) -> Bins {
        let mut bins = Bins { counts: vec![0; BIN_COUNT], below: 0, above: 0 };
        for error in errors_pct {
            match slot(*error) {
                Slot::Below => bins.below += 1,
                Slot::Bin(index) => bins.counts[index] += 1,
                Slot::Above => bins.above += 1,
            }
        }
        bins
    }

    pub fn total(&self) -> usize {
        self.counts.iter().sum::<usize>() + self.below + self.above
    }
}

#[derive(Debug, Clone)]
pub struct ClassSummary {
    pub class: Class,
    pub points: usize,
    pub median_abs_pct: f64,
    pub median_signed_pct: f64,
    pub bins: Bins,
}

impl ClassSummary {
    pub fn of(class: Class, errors_pct: &[f64]) -> Result<ClassSummary> {
        let magnitudes: Vec<f64> = errors_pct.iter().map(|error| error.abs()).collect();
        Ok(ClassSummary {
            points: errors_pct.len(),
            median_abs_pct: median(&magnitudes).with_context(|| format!("class {class}"))?,
            median_signed_pct: median(errors_pct).with_context(|| format!("class {class}"))?,
            bins: Bins::of(errors_pct),
            class,
        })
    }
}

/// Classes in order of timing type, delay ahead of slew. Every timing type must have both.
pub fn summarise(points: &[Point]) -> Result<Vec<ClassSummary>> {
    let mut classes: Vec<Class> = points.iter().map(|point| point.class.clone()).collect();
    classes.sort();
    classes.dedup();
    for class in &classes {
        let other = Class {
            timing_type: class.timing_type.clone(),
            quantity: if class.quantity == Quantity::Delay { Quantity::Slew } else { Quantity::Delay },
        };
        if !classes.contains(&other) {
            bail!("class {other} is missing, while {class} has rows");
        }
    }
    classes
        .into_iter()
        .map(|class| {
            let errors: Vec<f64> = points.iter().filter(|point| point.class == class).map(|point| point.error_pct).collect();
            ClassSummary::of(class, &errors)
        })
        .collect()
}

/// A reference item of signoff's report.
#[derive(Debug, Clone, PartialEq)]
pub struct SignoffMedian {
    pub item: String,
    pub corner: String,
    pub median_pct: f64,
    pub entries: usize,
}

/// Median and count from an item's text, as in "12.086 % (at most 25), the median of 1845 entries".
pub fn parse_median_text(text: &str) -> Result<(f64, usize)> {
    let (number, _) = text.split_once(" %").with_context(|| format!("no median in percent in '{text}'"))?;
    let median_pct: f64 = number.trim().parse().with_context(|| format!("the median '{number}' is not a number in '{text}'"))?;
    if !median_pct.is_finite() {
        bail!("the median is {number} in '{text}'");
    }
    let (_, rest) = text.split_once("the median of ").with_context(|| format!("no count of entries in '{text}'"))?;
    let (count, _) = rest.split_once(" entries").with_context(|| format!("no count of entries in '{text}'"))?;
    let entries: usize = count.trim().parse().with_context(|| format!("the count '{count}' is not a whole number in '{text}'"))?;
    Ok((median_pct, entries))
}

/// Every item of checks.reference in a signoff report, each named CORNER/KIND.
pub fn signoff_medians(report: &serde_json::Value) -> Result<Vec<SignoffMedian>> {
    let items = report
        .pointer("/checks/reference/items")
        .and_then(|items| items.as_array())
        .context("the report has no list checks.reference.items")?;
    let mut medians = Vec::new();
    for item in items {
        let name = item.get("name").and_then(|name| name.as_str()).context("a reference item without a name")?;
        let text = item.get("text").and_then(|text| text.as_str()).with_context(|| format!("reference item {name} has no text"))?;
        let (median_pct, entries) = parse_median_text(text).with_context(|| format!("reference item {name}"))?;
        let corner = name.split('/').next().unwrap_or_default();
        if corner.is_empty() {
            bail!("reference item '{name}' names no corner");
        }
        if medians.iter().any(|known: &SignoffMedian| known.corner == corner) {
            bail!("the report has two reference items for {corner}");
        }
        medians.push(SignoffMedian { item: name.to_string(), corner: corner.to_string(), median_pct, entries });
    }
    if medians.is_empty() {
        bail!("the report's checks.reference has no item");
    }
    Ok(medians)
}

#[derive(Debug, Clone)]
pub struct Corner {
    pub name: String,
    pub source: PathBuf,
    pub points: usize,
    pub median_abs_pct: f64,
    pub classes: Vec<ClassSummary>,
    pub signoff: SignoffMedian,
}

impl Corner {
    /// Fails unless signoff's median of the corner is ours within AGREEMENT_PCT, of as many rows.
    pub fn new(name: &str, source: &Path, points: &[Point], signoff: SignoffMedian) -> Result<Corner> {
        let magnitudes: Vec<f64> = points.iter().map(|point| point.error_pct.abs()).collect();
        let corner = Corner {
            name: name.to_string(),
            source: source.to_path_buf(),
            points: points.len(),
            median_abs_pct: median(&magnitudes).with_context(|| format!("{name}: {}", source.display()))?,
            classes: summarise(points).with_context(|| format!("{name}: {}", source.display()))?,
            signoff,
        };
        if corner.signoff.entries != corner.points {
            bail!(
                "{name}: {} has {} rows, and signoff's item {} takes the median of {} entries",
                source.display(),
                corner.points,
                corner.signoff.item,
                corner.signoff.entries
            );
        }
        let difference = corner.median_abs_pct - corner.signoff.median_pct;
        if difference.abs() > AGREEMENT_PCT {
            bail!(
                "{name}: the median of |error| is {:.4} %, and signoff's item {} gives {} %, {:+.4} points apart (at most {AGREEMENT_PCT})",
                corner.median_abs_pct,
                corner.signoff.item,
                corner.signoff.median_pct,
                difference
            );
        }
        Ok(corner)
    }

    pub fn line(&self) -> String {
        format!(
            "{}: {} points, median of |error| {:.4} %, signoff's {} {} % of {} entries",
            self.name, self.points, self.median_abs_pct, self.signoff.item, self.signoff.median_pct, self.signoff.entries
        )
    }
}

/// Name and version of the signoff run that wrote a report.
pub fn signoff_run(report: &serde_json::Value) -> Result<String> {
    let field = |key: &str| report.get(key).and_then(|value| value.as_str()).with_context(|| format!("the report has no {key}"));
    Ok(format!("signoff {} run '{}'", field("version")?, field("name")?))
}

/// Every corner of a signoff folder: each models/reference.CORNER.csv against report.json.
pub fn load(signoff: &Path) -> Result<(String, Vec<Corner>)> {
    let report_path = signoff.join("report.json");
    let report_text = std::fs::read_to_string(&report_path).with_context(|| format!("cannot read {}", report_path.display()))?;
    let report: serde_json::Value =
        serde_json::from_str(&report_text).with_context(|| format!("{} is not JSON", report_path.display()))?;
    let run = signoff_run(&report).with_context(|| report_path.display().to_string())?;
    let medians = signoff_medians(&report).with_context(|| report_path.display().to_string())?;

    let models = signoff.join("models");
    let mut sources = Vec::new();
    for entry in std::fs::read_dir(&models).with_context(|| format!("cannot read {}", models.display()))? {
        let name = entry?.file_name().to_string_lossy().into_owned();
        if let Some(corner) = name.strip_prefix("reference.").and_then(|rest| rest.strip_suffix(".csv")) {
            sources.push((corner.to_string(), models.join(&name)));
        }
    }
    sources.sort();
    if sources.is_empty() {
        bail!("no reference.CORNER.csv in {}", models.display());
    }
    for median in &medians {
        if !sources.iter().any(|(corner, _)| *corner == median.corner) {
            bail!("{} has reference item {}, and {} has no reference.{}.csv", report_path.display(), median.item, models.display(), median.corner);
        }
    }

    let mut corners = Vec::new();
    for (name, source) in &sources {
        let signoff = medians
            .iter()
            .find(|median| median.corner == *name)
            .with_context(|| format!("{} has no reference item for corner {name}", report_path.display()))?;
        let text = std::fs::read_to_string(source).with_context(|| format!("cannot read {}", source.display()))?;
        let points = read_reference(&text, &source.display().to_string())?;
        corners.push(Corner::new(name, source, &points, signoff.clone())?);
    }
    let first: Vec<&Class> = corners[0].classes.iter().map(|summary| &summary.class).collect();
    for corner in &corners[1..] {
        let classes: Vec<&Class> = corner.classes.iter().map(|summary| &summary.class).collect();
        if classes != first {
            let names = |list: &[&Class]| list.iter().map(|class| class.to_string()).collect::<Vec<_>>().join(", ");
            bail!("{} has classes {}, and {} has {}", corner.name, names(&classes), corners[0].name, names(&first));
        }
    }
    Ok((run, corners))
}

fn sources_line(corner: &Corner, report: &Path, run: &str, signoff_run: &str) -> String {
    format!("Run {run}, from {} and {} of {signoff_run}.", corner.source.display(), report.display())
}

pub fn markdown(corner: &Corner, report: &Path, run: &str, signoff_run: &str) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# Error against the kit at {}, per arc class\n", corner.name)?;
    writeln!(out, "Generated by `scaledlib histograms`; do not edit. {}\n", sources_line(corner, report, run, signoff_run))?;
    writeln!(
        out,
        "Each row of the reference file is one grid point of a delay or slew table that signoff compares with the kit, and its error is (own - kit) / kit. The histogram.{}.svg beside this file draws bins {BIN_WIDTH_PCT} % wide from {LOW_PCT} % to {HIGH_PCT} %, closed below, and one bin at each end for the rest.\n",
        corner.name
    )?;
    writeln!(
        out,
        "| arc class | points | median of abs. error (%) | median error (%) | below {LOW_PCT} % | at or above +{HIGH_PCT} % |\n|---|---|---|---|---|---|"
    )?;
    for class in &corner.classes {
        writeln!(
            out,
            "| {} | {} | {:.3} | {:+.3} | {} | {} |",
            class.class, class.points, class.median_abs_pct, class.median_signed_pct, class.bins.below, class.bins.above
        )?;
    }
    writeln!(
        out,
        "\nOver all {} points the median of abs. error is {:.3} %. Signoff's reference item {} gives {} % over {} entries, and the two must agree within {AGREEMENT_PCT} percentage points.",
        corner.points, corner.median_abs_pct, corner.signoff.item, corner.signoff.median_pct, corner.signoff.entries
    )?;
    Ok(out)
}

const PANEL_WIDTH: u32 = 600;
const PANEL_HEIGHT: u32 = 400;
const HEADER_HEIGHT: u32 = 90;

/// One SVG per corner, a panel per class. The outer bars, in red, hold the rows beyond the range.
pub fn svg(corner: &Corner, report: &Path, run: &str, signoff_run: &str) -> Result<String> {
    let rows = corner.classes.len().div_ceil(2) as u32;
    let size = (2 * PANEL_WIDTH, HEADER_HEIGHT + rows * PANEL_HEIGHT);
    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, size).into_drawing_area();
        root.fill(&WHITE).map_err(plot_error)?;
        let (header, body) = root.split_vertically(HEADER_HEIGHT);

        // title and sources
        let lines = [
            (format!("Error (own - kit) / kit at {}, per arc class", corner.name), 22),
            (sources_line(corner, report, run, signoff_run), 14),
            (
                format!(
                    "{} points, median of |error| {:.3} %; signoff's {}: {} % of {} entries. Bins {BIN_WIDTH_PCT} % wide; the red bars count everything below {LOW_PCT} % and at or above +{HIGH_PCT} %.",
                    corner.points, corner.median_abs_pct, corner.signoff.item, corner.signoff.median_pct, corner.signoff.entries
                ),
                14,
            ),
        ];
        let mut y = 10;
        for (line, size) in &lines {
            header.draw(&Text::new(line.clone(), (12, y), ("sans-serif", *size).into_font())).map_err(plot_error)?;
            y += *size + 10;
        }

        let panels = body.split_evenly((rows as usize, 2));
        for (class, panel) in corner.classes.iter().zip(&panels) {
            draw_panel(class, panel)?;
        }
        root.present().map_err(plot_error)?;
    }
    Ok(text)
}

fn draw_panel(class: &ClassSummary, panel: &DrawingArea<SVGBackend<'_>, plotters::coord::Shift>) -> Result<()> {
    let bins = &class.bins;
    let tallest = bins.counts.iter().copied().chain([bins.below, bins.above]).max().unwrap_or(0);
    let top = ((tallest as f64 * 1.15).ceil() as u32).max(1);
    let outer = LOW_PCT - BIN_WIDTH_PCT;
    let caption = format!(
        "{}: {} points, median |error| {:.2} %, median {:+.2} %",
        class.class, class.points, class.median_abs_pct, class.median_signed_pct
    );
    let mut chart = ChartBuilder::on(panel)
        .caption(caption, ("sans-serif", 16))
        .margin(12)
        .x_label_area_size(40)
        .y_label_area_size(50)
        .build_cartesian_2d(outer - 2.5..HIGH_PCT + BIN_WIDTH_PCT + 2.5, 0u32..top)
        .map_err(plot_error)?;
    chart
        .configure_mesh()
        .disable_x_mesh()
        .x_labels(12)
        .x_desc("error (%)")
        .y_desc("points")
        .x_label_formatter(&|x| format!("{x:.0}"))
        .draw()
        .map_err(plot_error)?;

    let drawn = bins.counts.iter().enumerate().filter(|(_, count)| **count > 0).map(|(index, count)| {
        let (low, high) = bin_edges(index);
        Rectangle::new([(low, 0), (high, *count as u32)], BLUE.mix(0.6).filled())
    });
    chart.draw_series(drawn).map_err(plot_error)?;

    let ends = [(outer, LOW_PCT, bins.below), (HIGH_PCT, HIGH_PCT + BIN_WIDTH_PCT, bins.above)];
    chart
        .draw_series(ends.iter().map(|(low, high, count)| Rectangle::new([(*low, 0), (*high, *count as u32)], RED.mix(0.7).filled())))
        .map_err(plot_error)?;
    let label = ("sans-serif", 12).into_font().color(&RED).pos(plotters::style::text_anchor::Pos::new(
        plotters::style::text_anchor::HPos::Center,
        plotters::style::text_anchor::VPos::Bottom,
    ));
    chart
        .draw_series(ends.iter().map(|(low, high, count)| Text::new(count.to_string(), ((low + high) / 2.0, *count as u32), label.clone())))
        .map_err(plot_error)?;

    // median signed error, kept on the chart
    let median = class.median_signed_pct.clamp(outer, HIGH_PCT + BIN_WIDTH_PCT);
    chart
        .draw_series([PathElement::new(vec![(median, 0), (median, top)], BLACK.stroke_width(1))])
        .map_err(plot_error)?;
    Ok(())
}

fn plot_error<E: std::fmt::Debug>(error: E) -> anyhow::Error {
    anyhow::anyhow!("cannot draw the histogram: {error:?}")
}

/// Reads a signoff folder, checks every corner against its report, and only then writes
/// histogram.CORNER.svg and histogram.CORNER.md for each corner into `out`.
pub fn write_histograms(signoff: &Path, out: &Path, run: &str) -> Result<Vec<Corner>> {
    let (signoff_run, corners) = load(signoff)?;
    let report = signoff.join("report.json");
    let mut files = Vec::new();
    for corner in &corners {
        files.push((out.join(format!("histogram.{}.svg", corner.name)), svg(corner, &report, run, &signoff_run)?));
        files.push((out.join(format!("histogram.{}.md", corner.name)), markdown(corner, &report, run, &signoff_run)?));
    }
    crate::output::ensure_writable(out)?;
    for (path, text) in &files {
        crate::output::write_atomic(path, text)?;
    }
    Ok(corners)
}
