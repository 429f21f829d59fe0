use std::fmt::Write as _;
use std::fs;
use std::ops::Range;
use std::path::{Path, PathBuf};

use plotters::coord::ranged1d::{DefaultFormatting, KeyPointHint};
use plotters::coord::Shift;
use plotters::prelude::*;

use crate::characterise::direct::Quantity;
use crate::characterise::refine::{LIMIT_ABS, LIMIT_PCT};
use crate::characterise::report::COMPARISONS_HEADER;
use crate::checks::medians::{median, reference_rows};
use crate::common::{count, csv_records, ArcKind};

pub const DRIFT_HEADER: &str = crate::drift::report::HEADER;

pub const HEADER: &str = "source,arc,quantity,bin_low_pct,bin_high_pct,samples";

/// Drift rows of these kinds describe pins, not arcs, and hold no sample.
pub const PIN_KINDS: [&str; 4] = ["input_capacitance", "enable_capacitance", "z_capacitance", "resistance"];

const KINDS: [ArcKind; 3] = [ArcKind::Combinational, ArcKind::ThreeStateEnable, ArcKind::ThreeStateDisable];
const QUANTITIES: [Quantity; 2] = [Quantity::Delay, Quantity::Transition];

// bins

/// Equal bins of `width` percent from `low` on. An underflow bin takes every sample below `low` and an
/// overflow bin every sample from the last edge up, so that no sample is dropped. A bin holds its low edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bins {
    pub low: f64,
    pub width: f64,
    pub count: usize,
    /// spacing of the labelled edges (%)
    pub label_step: f64,
    /// drawn at plus and minus this (%)
    pub bound: Option<f64>,
}

/// Kit comparison errors reach tens of percent with medians of 10 to 25 %, so 5 % bins span plus and minus 60 %.
pub const KIT_BINS: Bins = Bins { low: -60.0, width: 5.0, count: 24, label_step: 20.0, bound: None };

/// Direct-run errors mostly lie within the bound of the check, so 0.5 % bins span twice it.
pub const DIRECT_BINS: Bins = Bins { low: -10.0, width: 0.5, count: 40, label_step: 2.5, bound: Some(LIMIT_PCT) };

/// Drift changes mostly lie within a few percent, and 1 % is the out-of-tolerance line.
pub const DRIFT_BINS: Bins =
    Bins { low: -5.0, width: 0.25, count: 40, label_step: 1.0, bound: Some(DRIFT_TOLERANCE_PCT) };

pub const DRIFT_TOLERANCE_PCT: f64 = crate::drift::compare::TOLERANCE_PCT;

impl Bins {
    pub fn edge(&self, index: usize) -> f64 {
        self.low + index as f64 * self.width
    }

    pub fn high(&self) -> f64 {
        self.edge(self.count)
    }

    /// 0 is the underflow bin, 1 to `count` the equal bins and `count + 1` the overflow bin.
    pub fn index(&self, value: f64) -> usize {
        if value < self.low {
            return 0;
        }
        if value >= self.high() {
            return self.count + 1;
        }
        // the division can round across an edge, so the guess is settled against the edges themselves
        let mut bin = (((value - self.low) / self.width).floor() as usize).min(self.count - 1);
        while bin > 0 && value < self.edge(bin) {
            bin -= 1;
        }
        while bin + 1 < self.count && value >= self.edge(bin + 1) {
            bin += 1;
        }
        bin + 1
    }

    pub fn counts(&self, values: &[f64]) -> Vec<usize> {
        let mut counts = vec![0; self.count + 2];
        for &value in values {
            counts[self.index(value)] += 1;
        }
        counts
    }

    /// Edges of a bin, open below the underflow bin and above the overflow bin.
    pub fn range(&self, index: usize) -> (Option<f64>, Option<f64>) {
        match index {
            0 => (None, Some(self.low)),
            _ if index > self.count => (Some(self.high()), None),
            _ => (Some(self.edge(index - 1)), Some(self.edge(index))),
        }
    }

    fn labels(&self) -> Vec<f64> {
        let steps = ((self.high() - self.low) / self.label_step).round() as usize;
        (0..=steps).map(|step| self.low + step as f64 * self.label_step).collect()
    }
}

// samples

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Source {
    Kit,
    Direct,
    Drift,
}

impl Source {
    pub fn name(self) -> &'static str {
        match self {
            Source::Kit => "kit",
            Source::Direct => "direct",
            Source::Drift => "drift",
        }
    }

    pub fn bins(self) -> Bins {
        match self {
            Source::Kit => KIT_BINS,
            Source::Direct => DIRECT_BINS,
            Source::Drift => DRIFT_BINS,
        }
    }

    pub fn read(self, text: &str, file: &Path) -> Result<Vec<Sample>, String> {
        match self {
            Source::Kit => kit_samples(text, file),
            Source::Direct => direct_samples(text, file),
            Source::Drift => drift_samples(text, file),
        }
    }

    fn title(self) -> &'static str {
        match self {
            Source::Kit => "Own tables against the kit library",
            Source::Direct => "Tables against direct ngspice runs",
            Source::Drift => "Drift of arc values from old to new",
        }
    }

    fn formula(self) -> &'static str {
        match self {
            Source::Kit => "error = (own - kit) / |kit|",
            Source::Direct => "error = (table - ngspice) / |ngspice| at the held-out points",
            Source::Drift => "change = (new - old) / |old|",
        }
    }

    fn bound_note(self) -> String {
        match self {
            Source::Kit => String::new(),
            Source::Direct => format!(
                ", the percent bound of the direct-run check, which also passes a point within {} ps",
                LIMIT_ABS * 1e12
            ),
            Source::Drift => ", the out-of-tolerance line".to_string(),
        }
    }

    fn axis(self) -> &'static str {
        match self {
            Source::Drift => "change (%)",
            _ => "error (%)",
        }
    }
}

/// A signed relative error (%) of one table value.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub kind: ArcKind,
    pub quantity: Quantity,
    pub error_pct: f64,
}

pub fn quantity_of(word: &str) -> Option<Quantity> {
    match word {
        "delay" => Some(Quantity::Delay),
        "transition" => Some(Quantity::Transition),
        _ => None,
    }
}

pub fn quantity_of_table(table: &str) -> Option<Quantity> {
    match table {
        "cell_rise" | "cell_fall" => Some(Quantity::Delay),
        "rise_transition" | "fall_transition" => Some(Quantity::Transition),
        _ => None,
    }
}

/// One data row of a CSV whose header was checked.
struct Row<'a> {
    file: &'a Path,
    line: usize,
    header: &'static str,
    fields: Vec<&'a str>,
}

impl Row<'_> {
    fn fail(&self, message: String) -> String {
        format!("{}:{}: {}", self.file.display(), self.line, message)
    }

    fn field(&self, name: &str) -> &str {
        let column = self.header.split(',').position(|column| column == name).expect("a column of the header");
        self.fields[column]
    }

    fn number(&self, name: &str) -> Result<f64, String> {
        let text = self.field(name);
        text.parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .ok_or_else(|| self.fail(format!("{} is `{}`, not a number", name, text)))
    }

    fn kind(&self, name: &str) -> Result<ArcKind, String> {
        let word = self.field(name);
        ArcKind::from_name(word).ok_or_else(|| self.fail(format!("{} `{}` is no arc class", name, word)))
    }

    fn quantity(&self) -> Result<Quantity, String> {
        let word = self.field("quantity");
        quantity_of(word).ok_or_else(|| self.fail(format!("quantity `{}` is neither delay nor transition", word)))
    }

    fn edge(&self) -> Result<(), String> {
        match self.field("edge") {
            "rise" | "fall" => Ok(()),
            other => Err(self.fail(format!("edge `{}` is neither rise nor fall", other))),
        }
    }
}

fn rows<'a>(text: &'a str, file: &'a Path, header: &'static str) -> Result<Vec<Row<'a>>, String> {
    let records = csv_records(text, file, header)?;
    Ok(records
        .into_iter()
        .map(|(line, fields)| Row { file, line, header, fields: fields.into_iter().map(str::trim).collect() })
        .collect())
}

/// Signoff's reference.CORNER.csv, own value against the kit's.
pub fn kit_samples(text: &str, file: &Path) -> Result<Vec<Sample>, String> {
    let mut samples = Vec::new();
    for row in reference_rows(text, file)? {
        let fail = |message: String| format!("{}:{}: {}", file.display(), row.line, message);
        let kind = ArcKind::from_name(&row.timing_type)
            .ok_or_else(|| fail(format!("timing_type `{}` is no arc class", row.timing_type)))?;
        let quantity = quantity_of_table(&row.table)
            .ok_or_else(|| fail(format!("table `{}` is no delay or transition table", row.table)))?;
        samples.push(Sample { kind, quantity, error_pct: (row.own_ps - row.kit_ps) / row.kit_ps.abs() * 100.0 });
    }
    Ok(samples)
}

/// The comparisons CSV of the direct-run check.
pub fn direct_samples(text: &str, file: &Path) -> Result<Vec<Sample>, String> {
    let mut samples = Vec::new();
    for row in rows(text, file, COMPARISONS_HEADER)? {
        let kind = row.kind("arc")?;
        row.edge()?;
        let quantity = row.quantity()?;
        for name in ["transition_ns", "load_pf", "table_ps", "measured_ps"] {
            row.number(name)?;
        }
        let error_pct = row.number("error_pct")?;
        // a grid point takes the cache entry that made the table wherever its index reads back to the
        // same digits, so its error tells nothing of the interpolation
        match row.field("role") {
            "held-out" => samples.push(Sample { kind, quantity, error_pct }),
            "grid" => {}
            other => return Err(row.fail(format!("role `{}` is neither grid nor held-out", other))),
        }
    }
    Ok(samples)
}

/// The drift report's arc rows. A change_pct is left empty where old is 0, and that row holds no sample.
pub fn drift_samples(text: &str, file: &Path) -> Result<Vec<Sample>, String> {
    let mut samples = Vec::new();
    for row in rows(text, file, DRIFT_HEADER)? {
        let word = row.field("kind");
        if PIN_KINDS.contains(&word) {
            continue;
        }
        let kind = ArcKind::from_name(word)
            .ok_or_else(|| row.fail(format!("kind `{}` is no arc class or pin quantity", word)))?;
        row.edge()?;
        let quantity = row.quantity()?;
        for name in ["transition_ns", "load_pf", "new", "change"] {
            row.number(name)?;
        }
        let old = row.number("old")?;
        if row.field("change_pct").is_empty() {
            if old == 0.0 {
                continue;
            }
            return Err(row.fail(format!("change_pct is empty though old is {}", old)));
        }
        samples.push(Sample { kind, quantity, error_pct: row.number("change_pct")? });
    }
    Ok(samples)
}

// histograms

struct Panel {
    kind: ArcKind,
    quantity: Quantity,
    errors: Vec<f64>,
}

impl Panel {
    fn title(&self) -> String {
        let name = format!("{} {}", self.kind.name(), self.quantity.name());
        match median(&self.errors) {
            Some(middle) => {
                format!("{}: {}, median {:+.2} %", name, count(self.errors.len(), "sample", "samples"), middle)
            }
            None => format!("{}: no samples", name),
        }
    }
}

fn panels(samples: &[Sample]) -> Vec<Panel> {
    KINDS
        .iter()
        .flat_map(|&kind| QUANTITIES.iter().map(move |&quantity| (kind, quantity)))
        .map(|(kind, quantity)| Panel {
            kind,
            quantity,
            errors: samples
                .iter()
                .filter(|sample| sample.kind == kind && sample.quantity == quantity)
                .map(|sample| sample.error_pct)
                .collect(),
        })
        .collect()
}

fn edge_text(edge: Option<f64>) -> String {
    edge.map(|value| value.to_string()).unwrap_or_default()
}

fn table(source: Source, panels: &[Panel]) -> String {
    let bins = source.bins();
    let mut text = format!("{}\n", HEADER);
    for panel in panels {
        for (index, samples) in bins.counts(&panel.errors).into_iter().enumerate() {
            let (low, high) = bins.range(index);
            let _ = writeln!(
                text,
                "{},{},{},{},{},{}",
                source.name(),
                panel.kind.name(),
                panel.quantity.name(),
                edge_text(low),
                edge_text(high),
                samples
            );
        }
    }
    text
}

/// A percent axis labelled at the chosen bin edges rather than at the edges plotters would pick.
struct Percent {
    range: Range<f64>,
    labels: Vec<f64>,
}

impl Ranged for Percent {
    type ValueType = f64;
    type FormatOption = DefaultFormatting;

    fn map(&self, value: &f64, pixels: (i32, i32)) -> i32 {
        let fraction = (value - self.range.start) / (self.range.end - self.range.start);
        pixels.0 + ((pixels.1 - pixels.0) as f64 * fraction).round() as i32
    }

    fn key_points<Hint: KeyPointHint>(&self, hint: Hint) -> Vec<f64> {
        if hint.weight().allow_light_points() {
            Vec::new()
        } else {
            self.labels.clone()
        }
    }

    fn range(&self) -> Range<f64> {
        self.range.clone()
    }
}

const SIZE: (u32, u32) = (1500, 1250);

fn picture(source: Source, panels: &[Panel]) -> Result<String, String> {
    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, SIZE).into_drawing_area();
        draw(source, panels, &root).map_err(|error| error.to_string())?;
        root.present().map_err(|error| error.to_string())?;
    }
    Ok(text)
}

type Area<'a> = DrawingArea<SVGBackend<'a>, Shift>;
type Drawn = Result<(), DrawingAreaErrorKind<std::io::Error>>;

fn draw(source: Source, panels: &[Panel], root: &Area) -> Drawn {
    let bins = source.bins();
    root.fill(&WHITE)?;
    let (top, body) = root.split_vertically(100);

    // title and key
    let key = ("sans-serif", 18).into_font().color(&BLACK);
    top.draw_text(source.title(), &("sans-serif", 28).into_font().color(&BLACK), (24, 12))?;
    let bars = format!(
        "{}. Blue bars are {} % bins, and grey bars hold every value below {} % or from {} % up.",
        source.formula(),
        bins.width,
        bins.low,
        bins.high()
    );
    top.draw_text(&bars, &key, (24, 50))?;
    let lines = match bins.bound {
        Some(bound) => {
            format!("The black line is the median, and the red lines lie at +/-{} %{}.", bound, source.bound_note())
        }
        None => "The black line is the median.".to_string(),
    };
    top.draw_text(&lines, &key, (24, 72))?;

    for (area, panel) in body.split_evenly((3, 2)).iter().zip(panels) {
        draw_panel(source, panel, area)?;
    }
    Ok(())
}

fn draw_panel(source: Source, panel: &Panel, area: &Area) -> Drawn {
    let bins = source.bins();
    let counts = bins.counts(&panel.errors);
    let tallest = counts.iter().copied().max().unwrap_or(0).max(1) as u32;
    let top = tallest + tallest.div_ceil(8);
    let (left, right) = (bins.low - bins.width, bins.high() + bins.width);

    let mut chart = ChartBuilder::on(area)
        .caption(panel.title(), ("sans-serif", 22))
        .margin(14)
        .x_label_area_size(46)
        .y_label_area_size(56)
        .build_cartesian_2d(Percent { range: left..right, labels: bins.labels() }, 0u32..top)?;
    chart
        .configure_mesh()
        .disable_x_mesh()
        .light_line_style(TRANSPARENT)
        .x_desc(source.axis())
        .y_desc("samples")
        .x_label_formatter(&|value| value.to_string())
        .label_style(("sans-serif", 16))
        .axis_desc_style(("sans-serif", 17))
        .draw()?;

    // bars
    let blue = RGBColor(60, 110, 180);
    let grey = RGBColor(150, 150, 150);
    chart.draw_series(counts.iter().enumerate().filter(|(_, samples)| **samples > 0).map(|(index, &samples)| {
        let (low, high) = bins.range(index);
        let colour = if low.is_some() && high.is_some() { blue } else { grey };
        let mut bar =
            Rectangle::new([(low.unwrap_or(left), 0), (high.unwrap_or(right), samples as u32)], colour.filled());
        bar.set_margin(0, 0, 1, 1);
        bar
    }))?;

    // bound and median
    if let Some(bound) = bins.bound {
        chart.draw_series([-bound, bound].map(|at| PathElement::new(vec![(at, 0), (at, top)], RED.stroke_width(2))))?;
    }
    if let Some(middle) = median(&panel.errors).filter(|middle| (left..=right).contains(middle)) {
        chart
            .draw_series(std::iter::once(PathElement::new(vec![(middle, 0), (middle, top)], BLACK.stroke_width(2))))?;
    }
    Ok(())
}

/// Reads every file of a source, or gives every reason why some could not be read.
fn samples_of(source: Source, paths: &[PathBuf]) -> Result<Vec<Sample>, String> {
    let mut samples = Vec::new();
    let mut errors = Vec::new();
    for path in paths {
        let read = fs::read_to_string(path).map_err(|error| format!("{}: cannot read: {}", path.display(), error));
        match read.and_then(|text| source.read(&text, path)) {
            Ok(found) => samples.extend(found),
            Err(message) => errors.push(message),
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }
    if samples.is_empty() {
        let names: Vec<String> = paths.iter().map(|path| path.display().to_string()).collect();
        return Err(format!("the {} files {} hold no sample", source.name(), names.join(", ")));
    }
    Ok(samples)
}

/// Writes histogram-SOURCE.csv and histogram-SOURCE.svg into `out` for every source given a file.
pub fn histograms(kit: &[PathBuf], direct: &[PathBuf], drift: &[PathBuf], out: &Path) -> Result<String, String> {
    let given: Vec<(Source, &[PathBuf])> = [(Source::Kit, kit), (Source::Direct, direct), (Source::Drift, drift)]
        .into_iter()
        .filter(|(_, paths)| !paths.is_empty())
        .collect();
    if given.is_empty() {
        return Err("no kit, direct or drift file given, so there is no histogram to draw".to_string());
    }

    // every file is read before anything is written
    let mut read = Vec::new();
    let mut errors = Vec::new();
    for (source, paths) in given {
        match samples_of(source, paths) {
            Ok(samples) => read.push((source, samples)),
            Err(message) => errors.push(message),
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }

    fs::create_dir_all(out).map_err(|error| format!("{}: cannot create: {}", out.display(), error))?;
    let mut summary = Vec::new();
    for (source, samples) in &read {
        let panels = panels(samples);
        let write = |extension: &str, text: String| {
            let path = out.join(format!("histogram-{}.{}", source.name(), extension));
            fs::write(&path, text).map_err(|error| format!("{}: cannot write: {}", path.display(), error))
        };
        write("csv", table(*source, &panels))?;
        write("svg", picture(*source, &panels)?)?;
        summary.push(format!("{} {}", source.name(), count(samples.len(), "sample", "samples")));
    }
    Ok(format!("histograms in {}: {}", out.display(), summary.join(", ")))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::direct::{Comparison, Role, Spot};
    use crate::characterise::report::comparisons_csv;
    use crate::common::Edge;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/histogram").join(name)
    }

    fn text(name: &str) -> String {
        fs::read_to_string(case(name)).unwrap()
    }

    fn scratch(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("zone-drift-histogram-{}-{}", name, std::process::id()))
    }

    fn errors(samples: &[Sample]) -> Vec<(ArcKind, Quantity, f64)> {
        samples.iter().map(|sample| (sample.kind, sample.quantity, sample.error_pct)).collect()
    }

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-9
    }

    /// The header line of a case file followed by the given rows.
    fn with_rows(name: &str, rows: &[&str]) -> String {
        let whole = text(name);
        let header = whole.lines().next().unwrap();
        format!("{}\n{}\n", header, rows.join("\n"))
    }

    fn first_row(name: &str) -> String {
        text(name).lines().nth(1).unwrap().to_string()
    }

    /// What every text element of an SVG says.
    fn texts(svg: &str) -> Vec<String> {
        svg.split("<text")
            .skip(1)
            .map(|element| element.split_once('>').unwrap().1.split("</text>").next().unwrap().trim().to_string())
            .collect()
    }

    fn fails(result: Result<Vec<Sample>, String>, wanted: &str) {
        let error = result.unwrap_err();
        assert!(error.contains(wanted), "`{error}` lacks `{wanted}`");
    }

    // bins

    #[test]
    fn a_value_at_an_edge_falls_in_the_bin_above() {
        for bins in [KIT_BINS, DIRECT_BINS, DRIFT_BINS] {
            for edge in 1..bins.count {
                let at = bins.edge(edge);
                assert_eq!(bins.index(at), edge + 1, "{at}");
                assert_eq!(bins.index(at - 1e-9), edge, "{at}");
            }
        }
        assert_eq!(DIRECT_BINS.range(DIRECT_BINS.index(4.999999)), (Some(4.5), Some(5.0)));
        assert_eq!(DIRECT_BINS.range(DIRECT_BINS.index(5.0)), (Some(5.0), Some(5.5)));
        assert_eq!(DRIFT_BINS.range(DRIFT_BINS.index(-1.0)), (Some(-1.0), Some(-0.75)));
        assert_eq!(DRIFT_BINS.range(DRIFT_BINS.index(-1.000001)), (Some(-1.25), Some(-1.0)));
    }

    #[test]
    fn values_past_the_ends_go_to_the_outer_bins() {
        let bins = KIT_BINS;
        assert_eq!(bins.index(-60.000001), 0);
        assert_eq!(bins.index(-60.0), 1);
        assert_eq!(bins.index(59.999999), bins.count);
        assert_eq!(bins.index(60.0), bins.count + 1);
        assert_eq!(bins.index(-1e9), 0);
        assert_eq!(bins.index(1e9), bins.count + 1);
        assert_eq!(bins.range(0), (None, Some(-60.0)));
        assert_eq!(bins.range(bins.count + 1), (Some(60.0), None));
    }

    #[test]
    fn counts_add_up_to_the_samples() {
        let values: Vec<f64> = (-4000..4000).map(|step| step as f64 * 0.0371).collect();
        for bins in [KIT_BINS, DIRECT_BINS, DRIFT_BINS] {
            let counts = bins.counts(&values);
            assert_eq!(counts.len(), bins.count + 2);
            assert_eq!(counts.iter().sum::<usize>(), values.len());
            assert!(counts[0] > 0 && counts[bins.count + 1] > 0);
        }
    }

    // readers

    #[test]
    fn kit_errors_are_signed_against_the_kit() {
        let found = kit_samples(&text("reference.tt_025C_1v80.csv"), &case("reference.tt_025C_1v80.csv")).unwrap();
        assert_eq!(found.len(), 10);
        assert_eq!((found[0].kind, found[0].quantity), (ArcKind::Combinational, Quantity::Delay));
        assert!(near(found[0].error_pct, 12.0));
        assert_eq!((found[3].kind, found[3].quantity), (ArcKind::Combinational, Quantity::Transition));
        assert_eq!(found[6].kind, ArcKind::ThreeStateEnable);
        assert!(near(found[6].error_pct, -52.5), "a negative kit delay is taken against its magnitude");

        let file = Path::new("sense.csv");
        let above =
            kit_samples(&with_rows("reference.tt_025C_1v80.csv", &["c,A-Z,combinational,cell_rise,0 0,110,100"]), file)
                .unwrap();
        let below =
            kit_samples(&with_rows("reference.tt_025C_1v80.csv", &["c,A-Z,combinational,cell_rise,0 0,100,110"]), file)
                .unwrap();
        assert!(near(above[0].error_pct, 10.0));
        assert!(near(below[0].error_pct, -100.0 / 11.0));
    }

    #[test]
    fn garbled_kit_files_fail() {
        let name = "reference.tt_025C_1v80.csv";
        let file = Path::new("garbled.csv");
        let good = first_row(name);
        let read = |rows: &[&str]| kit_samples(&with_rows(name, rows), file);
        fails(kit_samples("cell,arc,timing_type,table,own_ps,kit_ps\n", file), "garbled.csv:1: header");
        fails(kit_samples("", file), "empty file");
        fails(read(&[&good, "c,A-Z,combinational,cell_rise,0 0,110"]), "garbled.csv:3: 6 columns");
        fails(read(&[&good, "c,A-Z,combinational,cell_rise,0 0,11o,100"]), "garbled.csv:3: own_ps is `11o`");
        fails(read(&[&good, "c,A-Z,combinational,cell_rise,0 0,110,inf"]), "garbled.csv:3: kit_ps");
        fails(
            read(&[&good, "c,A-Z,nokit,cell_rise,0 0,110,100"]),
            "garbled.csv:3: timing_type `nokit` is no arc class",
        );
        fails(
            read(&[&good, "c,A-Z,combinational,rise_constraint,0 0,110,100"]),
            "garbled.csv:3: table `rise_constraint`",
        );
    }

    #[test]
    fn direct_errors_keep_the_sign_of_table_against_ngspice() {
        let found =
            direct_samples(&text("comparisons.tt_025C_1v80.csv"), &case("comparisons.tt_025C_1v80.csv")).unwrap();
        assert_eq!(found.len(), 7);
        assert_eq!(errors(&found)[4], (ArcKind::ThreeStateEnable, Quantity::Transition, -6.2));

        let comparison = |table: f64, measured: f64| Comparison {
            cell: "c".to_string(),
            related: "TE".to_string(),
            kind: ArcKind::ThreeStateEnable,
            edge: Edge::Fall,
            spot: Spot { transition: 1.5e-9, load: 7.879e-15, role: Role::HeldOut },
            quantity: Quantity::Delay,
            table,
            measured,
        };
        let written = comparisons_csv("tt_025C_1v80", &[comparison(110e-12, 100e-12), comparison(100e-12, 110e-12)]);
        let read = direct_samples(&written, Path::new("written.csv")).unwrap();
        assert_eq!(
            errors(&read),
            vec![
                (ArcKind::ThreeStateEnable, Quantity::Delay, 10.0),
                (ArcKind::ThreeStateEnable, Quantity::Delay, -9.091)
            ]
        );
    }

    #[test]
    fn garbled_direct_files_fail() {
        let name = "comparisons.tt_025C_1v80.csv";
        let file = Path::new("garbled.csv");
        let good = first_row(name);
        let read = |rows: &[&str]| direct_samples(&with_rows(name, rows), file);
        let row = |arc: &str, edge: &str, quantity: &str, error: &str| {
            format!("c,tt_025C_1v80,{arc},{edge},{quantity},0.03,0.013,held-out,82.5,82.4,{error}")
        };
        assert_eq!(read(&[&row("combinational", "rise", "delay", "0.121")]).unwrap().len(), 1);
        let grid = row("combinational", "rise", "delay", "0.000").replace("held-out", "grid");
        assert!(read(&[&grid]).unwrap().is_empty());
        fails(
            read(&[&good, &row("combinational", "rise", "delay", "0.121").replace("held-out", "probe")]),
            "garbled.csv:3: role `probe`",
        );
        fails(direct_samples(&with_rows("reference.tt_025C_1v80.csv", &[]), file), "garbled.csv:1: header");
        fails(
            read(&[&good, "c,tt_025C_1v80,combinational,rise,delay,0.03,0.013,held-out,82.5,82.4"]),
            "garbled.csv:3: 10 columns",
        );
        fails(read(&[&good, &row("combinational", "rise", "delay", "0.1.2")]), "garbled.csv:3: error_pct is `0.1.2`");
        fails(read(&[&good, &row("combinational", "rise", "delay", "NaN")]), "garbled.csv:3: error_pct");
        fails(read(&[&good, &row("nokit", "rise", "delay", "0.121")]), "garbled.csv:3: arc `nokit` is no arc class");
        fails(read(&[&good, &row("combinational", "rise", "slew", "0.121")]), "garbled.csv:3: quantity `slew`");
        fails(read(&[&good, &row("combinational", "up", "delay", "0.121")]), "garbled.csv:3: edge `up`");
    }

    #[test]
    fn drift_samples_are_the_arc_rows_with_a_change() {
        let found = drift_samples(&text("drift.csv"), &case("drift.csv")).unwrap();
        assert_eq!(
            errors(&found),
            vec![
                (ArcKind::Combinational, Quantity::Delay, 0.5),
                (ArcKind::Combinational, Quantity::Transition, -2.0),
                (ArcKind::ThreeStateEnable, Quantity::Delay, 1.6),
                (ArcKind::ThreeStateDisable, Quantity::Delay, -10.0),
            ]
        );
    }

    #[test]
    fn garbled_drift_files_fail() {
        let file = Path::new("garbled.csv");
        let good = first_row("drift.csv");
        let read = |rows: &[&str]| drift_samples(&with_rows("drift.csv", rows), file);
        let row = |kind: &str, quantity: &str, old: &str, change_pct: &str| {
            format!("c,tt_025C_1v80,tt_025C_1v80,{kind},rise,{quantity},0.03,0.013,ps,{old},100.5,0.5,{change_pct},ngspice,1,0,0,0,0,no")
        };
        fails(drift_samples(&with_rows("comparisons.tt_025C_1v80.csv", &[]), file), "garbled.csv:1: header");
        fails(read(&[&good, "c,tt_025C_1v80,tt_025C_1v80,combinational,rise,delay"]), "garbled.csv:3: 6 columns");
        fails(read(&[&good, &row("combinational", "delay", "100", "half")]), "garbled.csv:3: change_pct is `half`");
        fails(read(&[&good, &row("combinational", "delay", "1e400", "0.5")]), "garbled.csv:3: old is `1e400`");
        fails(
            read(&[&good, &row("nokit_capacitance", "delay", "100", "0.5")]),
            "garbled.csv:3: kind `nokit_capacitance`",
        );
        fails(read(&[&good, &row("combinational", "power", "100", "0.5")]), "garbled.csv:3: quantity `power`");
        fails(
            read(&[&good, &row("combinational", "delay", "100", "")]),
            "garbled.csv:3: change_pct is empty though old is 100",
        );
        assert!(read(&[&row("three_state_enable", "delay", "0", "")]).unwrap().is_empty());
    }

    #[test]
    fn drift_keeps_the_sign_of_new_against_old() {
        let row = |old: &str, new: &str, change: &str, change_pct: &str| {
            format!("c,tt_025C_1v80,tt_025C_1v80,combinational,rise,delay,0.03,0.013,ps,{old},{new},{change},{change_pct},ngspice,1,0,0,0,0,yes")
        };
        let read = drift_samples(
            &with_rows("drift.csv", &[&row("100", "102", "2", "2"), &row("102", "100", "-2", "-1.961")]),
            Path::new("sense.csv"),
        )
        .unwrap();
        assert_eq!(read[0].error_pct, 2.0);
        assert_eq!(read[1].error_pct, -1.961);
    }

    // histograms

    #[test]
    fn histograms_fail_without_a_source_or_a_sample() {
        let out = scratch("none");
        let error = histograms(&[], &[], &[], &out).unwrap_err();
        assert!(error.contains("no kit, direct or drift file"), "{error}");

        let error = histograms(&[case("absent.csv")], &[], &[], &out).unwrap_err();
        assert!(error.contains("absent.csv: cannot read"), "{error}");

        fs::create_dir_all(&out).unwrap();
        let pins = out.join("pins.csv");
        let whole = text("drift.csv");
        let lines: Vec<&str> = whole
            .lines()
            .filter(|line| {
                line.starts_with("cell,") || PIN_KINDS.iter().any(|kind| line.contains(&format!(",{kind},")))
            })
            .collect();
        assert_eq!(lines.len(), 4);
        fs::write(&pins, lines.join("\n") + "\n").unwrap();
        let error = histograms(&[case("reference.tt_025C_1v80.csv")], &[], &[pins], &out).unwrap_err();
        assert!(error.contains("the drift files") && error.contains("hold no sample"), "{error}");
        assert!(!out.join("histogram-kit.csv").exists(), "nothing is written when a source fails");
        fs::remove_dir_all(&out).unwrap();
    }

    #[test]
    fn histograms_write_tables_and_pictures() {
        let out = scratch("written");
        let summary = histograms(
            &[case("reference.tt_025C_1v80.csv")],
            &[case("comparisons.tt_025C_1v80.csv")],
            &[case("drift.csv")],
            &out,
        )
        .unwrap();
        assert!(summary.ends_with(": kit 10 samples, direct 7 samples, drift 4 samples"), "{summary}");

        let kit = fs::read_to_string(out.join("histogram-kit.csv")).unwrap();
        let lines: Vec<&str> = kit.lines().collect();
        assert_eq!(lines[0], HEADER);
        assert_eq!(lines.len(), 1 + 6 * (KIT_BINS.count + 2));
        for wanted in [
            "kit,combinational,delay,10,15,1",
            "kit,combinational,delay,-10,-5,1",
            "kit,combinational,delay,20,25,1",
            "kit,combinational,transition,60,,1",
            "kit,three_state_enable,delay,-55,-50,1",
            "kit,three_state_disable,delay,,-60,1",
            "kit,three_state_disable,transition,,-60,0",
        ] {
            assert!(lines.contains(&wanted), "{wanted}");
        }
        for (kind, quantity, samples) in [
            ("combinational", "delay", 3),
            ("combinational", "transition", 2),
            ("three_state_enable", "delay", 2),
            ("three_state_enable", "transition", 1),
            ("three_state_disable", "delay", 2),
            ("three_state_disable", "transition", 0),
        ] {
            let prefix = format!("kit,{kind},{quantity},");
            let total: usize = lines
                .iter()
                .filter(|line| line.starts_with(&prefix))
                .map(|line| line.rsplit(',').next().unwrap().parse::<usize>().unwrap())
                .sum();
            assert_eq!(total, samples, "{prefix}");
        }

        let svg = texts(&fs::read_to_string(out.join("histogram-kit.svg")).unwrap());
        for title in [
            "combinational delay: 3 samples, median +12.00 %",
            "combinational transition: 2 samples, median +90.50 %",
            "three_state_enable delay: 2 samples, median -15.75 %",
            "three_state_enable transition: 1 sample, median +24.00 %",
            "three_state_disable delay: 2 samples, median -37.00 %",
            "three_state_disable transition: no samples",
        ] {
            assert!(svg.iter().any(|text| text == title), "{title}");
        }
        assert!(svg.iter().any(|text| text == "Own tables against the kit library"));
        assert!(svg.iter().any(|text| text == "error (%)"));

        let direct = fs::read_to_string(out.join("histogram-direct.csv")).unwrap();
        assert!(direct.contains("\ndirect,three_state_enable,transition,-6.5,-6,1\n"), "{direct}");
        assert!(direct.contains("\ndirect,three_state_disable,delay,10,,1\n"), "{direct}");
        let drift = fs::read_to_string(out.join("histogram-drift.csv")).unwrap();
        assert!(drift.contains("\ndrift,three_state_enable,delay,1.5,1.75,1\n"), "{drift}");
        assert!(drift.contains("\ndrift,three_state_disable,delay,,-5,1\n"), "{drift}");
        for name in ["direct", "drift"] {
            let svg = texts(&fs::read_to_string(out.join(format!("histogram-{name}.svg"))).unwrap());
            assert!(svg.iter().any(|text| text == "three_state_disable transition: no samples"), "{name}");
        }
        fs::remove_dir_all(&out).unwrap();
    }
}
