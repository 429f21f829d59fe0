use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use serde_json::Value;

use crate::characterise::direct::{self, Quantity};
use crate::characterise::refine::within;
use crate::common::GATE_OUTPUT;
use crate::common::{csv_records, plain_word, sha256, ArcKind, Corner, Edge, KitHeader, Table};
use crate::function::Sensitised;
use crate::liberty::header;
use crate::liberty::reader::{self, Library, Reading};
use crate::netlist;
use crate::simulate::bench::{Kind, Levels, Point};
use crate::simulate::deck::SHIPPED;
use crate::simulate::job::{self, Job, Setup, Timer};
use crate::simulate::kinds::resistance;
use crate::simulate::pool::{self, Pool};
use crate::spec::Spec;

pub const HEADER: &str =
    "item,slew_ps,load_ff,z_capacitance_ff,table_ps,signoff_ps,ours_as_signoff_ps,ours_project_ps,explained";

// item names

/// One delay or slew item of signoff's arcs check:
/// CELL/CORNER/(delay|slew)/PIN-Z[~neg|~pos]/(rise|fall)[/between|/bendN].
#[derive(Debug, Clone, PartialEq)]
pub struct ItemName {
    pub cell: String,
    pub corner: String,
    pub quantity: Quantity,
    /// related pin
    pub related: String,
    /// Z, or Y of a gate
    pub output: String,
    /// "neg" or "pos" where signoff tells two groups of one pin apart
    pub sense: Option<String>,
    /// Z's edge
    pub edge: Edge,
    /// "between" or "bendN"
    pub place: Option<String>,
}

pub fn quantity_of(word: &str) -> Option<Quantity> {
    match word {
        "delay" => Some(Quantity::Delay),
        "slew" => Some(Quantity::Transition),
        _ => None,
    }
}

pub fn edge_of(word: &str) -> Option<Edge> {
    match word {
        "rise" => Some(Edge::Rise),
        "fall" => Some(Edge::Fall),
        _ => None,
    }
}

/// Related pin, sense suffix and output of an arc word such as `TE_B-Z~neg` or a gate's `B-Y`.
pub fn arc_of(word: &str) -> Result<(String, Option<String>, String), String> {
    let (rest, sense) = match word.rsplit_once('~') {
        Some((rest, sense @ ("neg" | "pos"))) => (rest, Some(sense.to_string())),
        Some(_) => return Err(format!("arc `{}` has a sense other than ~neg or ~pos", word)),
        None => (word, None),
    };
    let (related, output) = match (rest.strip_suffix("-Z"), rest.strip_suffix(&format!("-{}", GATE_OUTPUT))) {
        (Some(related), _) => (related, "Z"),
        (None, Some(related)) => (related, GATE_OUTPUT),
        (None, None) => return Err(format!("arc `{}` ends on neither Z nor {}", word, GATE_OUTPUT)),
    };
    let identifier = related.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && related.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !identifier {
        return Err(format!("arc `{}` has no plain related pin", word));
    }
    Ok((related.to_string(), sense, output.to_string()))
}

pub fn place_word(word: &str) -> bool {
    word == "between"
        || word
            .strip_prefix("bend")
            .is_some_and(|digits| !digits.is_empty() && digits.chars().all(|c| c.is_ascii_digit()))
}

/// Whether an item of the arcs check is a delay or slew item, judged by its third field.
pub fn is_timing(name: &str) -> bool {
    name.split('/').nth(2).and_then(quantity_of).is_some()
}

pub fn parse_name(name: &str) -> Result<ItemName, String> {
    let fail = |message: String| format!("item {}: {}", name, message);
    let fields: Vec<&str> = name.split('/').collect();
    if !(5..=6).contains(&fields.len()) {
        return Err(fail(format!(
            "{} fields, expected CELL/CORNER/QUANTITY/ARC/EDGE with an optional place",
            fields.len()
        )));
    }
    for (field, what) in fields[..2].iter().zip(["cell", "corner"]) {
        if !plain_word(field) {
            return Err(fail(format!("{} `{}` is no plain name", what, field)));
        }
    }
    let quantity = quantity_of(fields[2]).ok_or_else(|| fail(format!("`{}` is neither delay nor slew", fields[2])))?;
    let (related, sense, output) = arc_of(fields[3]).map_err(fail)?;
    let edge = edge_of(fields[4]).ok_or_else(|| fail(format!("`{}` is neither rise nor fall", fields[4])))?;
    let place = match fields.get(5) {
        Some(word) if place_word(word) => Some(word.to_string()),
        Some(word) => return Err(fail(format!("`{}` is neither between nor a bend", word))),
        None => None,
    };
    Ok(ItemName {
        cell: fields[0].to_string(),
        corner: fields[1].to_string(),
        quantity,
        related,
        output,
        sense,
        edge,
        place,
    })
}

// item text

fn number_before<'a>(text: &'a str, after: &str, unit: &str) -> Result<(f64, &'a str), String> {
    let start = text.find(after).ok_or_else(|| format!("no `{}`", after.trim()))? + after.len();
    let rest = &text[start..];
    let end = rest.find(' ').unwrap_or(rest.len());
    let word = &rest[..end];
    let value: f64 = word.parse().map_err(|_| format!("`{}` after `{}` is not a number", word, after.trim()))?;
    if !(value.is_finite() && value > 0.0) {
        return Err(format!("{} after `{}` is not a positive number", word, after.trim()));
    }
    let rest = rest[end..]
        .strip_prefix(' ')
        .and_then(|rest| rest.strip_prefix(unit))
        .ok_or_else(|| format!("`{}` is not followed by {}", word, unit))?;
    Ok((value, rest))
}

/// Slew (ps) and load (fF) of an item's text, which signoff prints to four significant digits:
/// "the table gives 60.07 ps at slew 67.5 ps (a straight ramp), load 3.353 fF, ...".
pub fn point_of(text: &str) -> Result<(f64, f64), String> {
    let (slew, rest) = number_before(text, " at slew ", "ps")?;
    let (load, _) = number_before(rest, ", load ", "fF")?;
    Ok((slew, load))
}

/// The index entry or the midpoint of two neighbouring entries that prints as `printed` to four
/// significant digits, or `printed` itself where there is none.
pub fn snap(printed: f64, index: &[f64]) -> f64 {
    let half_unit = 0.5 * 10f64.powi(printed.abs().log10().floor() as i32 - 3) * 1.001;
    let midpoints = index.windows(2).map(|pair| (pair[0] + pair[1]) / 2.0);
    index
        .iter()
        .copied()
        .chain(midpoints)
        .filter(|candidate| (candidate - printed).abs() <= half_unit)
        .min_by(|a, b| (a - printed).abs().total_cmp(&(b - printed).abs()))
        .unwrap_or(printed)
}

// report

/// A failed delay or slew item, in the units of the report (ps, fF).
#[derive(Debug, Clone, PartialEq)]
pub struct Failed {
    pub item: String,
    pub name: ItemName,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub table_ps: f64,
    /// least and greatest of signoff's ngspice runs
    pub signoff_ps: [f64; 2],
}

#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    /// name of the configuration, which keys its pending rows
    pub name: String,
    pub failed: Vec<Failed>,
    /// failed items of the arcs check that are no delay or slew item
    pub others: usize,
    /// sha256 digests of the files that signoff read
    pub digests: Vec<String>,
}

fn finite(value: &Value) -> Option<f64> {
    value.as_f64().filter(|number| number.is_finite())
}

fn failed_item(entry: &Value, name: &str) -> Result<Failed, String> {
    let parsed = parse_name(name)?;
    let fail = |message: &str| format!("item {}: {}", name, message);
    let text = entry.get("text").and_then(Value::as_str).ok_or_else(|| fail("no text"))?;
    let (slew_ps, load_ff) = point_of(text).map_err(|message| fail(&format!("text `{}`: {}", text, message)))?;
    let table_ps = entry.get("table_ps").and_then(finite).ok_or_else(|| fail("no table_ps"))?;
    let range = entry.get("ngspice_ps").and_then(Value::as_array).ok_or_else(|| fail("no ngspice_ps"))?;
    let signoff: Vec<f64> = range.iter().filter_map(finite).collect();
    if range.len() != 2 || signoff.len() != 2 {
        return Err(fail("ngspice_ps is not two numbers, so signoff has no figure to compare"));
    }
    Ok(Failed {
        item: name.to_string(),
        name: parsed,
        slew_ps,
        load_ff,
        table_ps,
        signoff_ps: [signoff[0].min(signoff[1]), signoff[0].max(signoff[1])],
    })
}

/// States of the arcs check in which it judged its items: every failed item is then in the report.
pub const RAN: [&str; 3] = ["pass", "fail", "open"];

fn arcs_ran(root: &Value) -> Result<(), String> {
    let arcs = root.pointer("/checks/arcs").ok_or_else(|| "no check arcs, so signoff did not run it".to_string())?;
    match arcs.get("status").and_then(Value::as_str) {
        Some(status) if RAN.contains(&status) => Ok(()),
        Some(status) => Err(format!(
            "checks.arcs.status is `{}`, so the arcs check did not judge its items (it must be one of {})",
            status,
            RAN.join(", ")
        )),
        None => Err("checks.arcs has no status".to_string()),
    }
}

pub fn parse_report(text: &str, file: &Path) -> Result<Report, String> {
    let fail = |message: String| format!("{}: {}", file.display(), message);
    let root: Value = serde_json::from_str(text).map_err(|error| fail(format!("not JSON: {}", error)))?;
    arcs_ran(&root).map_err(fail)?;
    let items = root
        .pointer("/checks/arcs/items")
        .and_then(Value::as_array)
        .ok_or_else(|| fail("no list checks.arcs.items".to_string()))?;
    let digests = root
        .get("inputs")
        .and_then(Value::as_object)
        .ok_or_else(|| fail("no inputs, so the library it read is unknown".to_string()))?
        .values()
        .map(|value| value.as_str().map(str::to_string).ok_or_else(|| fail("an input digest is no string".to_string())))
        .collect::<Result<Vec<String>, String>>()?;

    let mut failed = Vec::new();
    let mut others = 0;
    let mut errors = Vec::new();
    for (index, entry) in items.iter().enumerate() {
        let name = entry.get("name").and_then(Value::as_str);
        let status = entry.get("status").and_then(Value::as_str);
        let (name, status) = match (name, status) {
            (Some(name), Some(status)) => (name, status),
            _ => {
                errors.push(fail(format!("arcs item {} has no name or status", index)));
                continue;
            }
        };
        if status != "fail" {
            continue;
        }
        if !is_timing(name) {
            others += 1;
            continue;
        }
        match failed_item(entry, name) {
            Ok(item) => failed.push(item),
            Err(message) => errors.push(fail(message)),
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }
    let name = root
        .get("name")
        .and_then(Value::as_str)
        .filter(|name| !name.is_empty())
        .ok_or_else(|| fail("no configuration name".to_string()))?
        .to_string();
    Ok(Report { name, failed, others, digests })
}

// decision

/// Four significant digits, as the pending rows give their figures.
pub fn significant(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{}", value);
    }
    let digits = (3 - value.abs().log10().floor() as i32).max(0) as usize;
    let text = format!("{:.*}", digits, value);
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

/// The end of signoff's range nearer to our own figure.
pub fn nearer_end(range: [f64; 2], value: f64) -> f64 {
    if (range[0] - value).abs() <= (range[1] - value).abs() {
        range[0]
    } else {
        range[1]
    }
}

/// A value as the CSV gives it, so that the gate reading the CSV decides on the same numbers.
pub fn rounded(value: f64) -> f64 {
    format!("{:.6}", value).parse().expect("a formatted number parses")
}

/// One line of the CSV (ps and fF).
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub item: String,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub z_capacitance_ff: f64,
    pub table_ps: f64,
    pub signoff_ps: f64,
    pub ours_as_signoff_ps: f64,
    pub ours_project_ps: f64,
}

impl Row {
    /// Our run with signoff's load agrees with signoff, and our run with the project's load agrees
    /// with the table, so the item fails only through the load convention. A gate's Y has no
    /// capacitance of its own, so both loads are one and its items are never explained.
    pub fn explained(&self) -> bool {
        self.z_capacitance_ff > 0.0
            && within(self.ours_as_signoff_ps * 1e-12, self.signoff_ps * 1e-12)
            && within(self.table_ps * 1e-12, self.ours_project_ps * 1e-12)
    }

    /// The pending row that lets an explained item stand, keyed under the configuration `name`.
    pub fn pending_row(&self, name: &str) -> Option<String> {
        self.explained().then(|| {
            format!(
                "{}:arcs:{} tool: signoff loads Z with the index {} fF, counting Z's own {} fF twice; at that load ngspice here gives {} ps (signoff {} ps), at the index less Z {} ps against the table's {} ps",
                name,
                self.item,
                significant(self.load_ff),
                significant(self.z_capacitance_ff),
                significant(self.ours_as_signoff_ps),
                significant(self.signoff_ps),
                significant(self.ours_project_ps),
                significant(self.table_ps)
            )
        })
    }

    pub fn line(&self) -> String {
        format!(
            "{},{:.6},{:.6},{:.6},{:.6},{:.6},{:.6},{:.6},{}",
            self.item,
            self.slew_ps,
            self.load_ff,
            self.z_capacitance_ff,
            self.table_ps,
            self.signoff_ps,
            self.ours_as_signoff_ps,
            self.ours_project_ps,
            if self.explained() { "yes" } else { "no" }
        )
    }
}

pub fn row(failed: &Failed, slew_ps: f64, load_ff: f64, z_ff: f64, as_signoff_ps: f64, project_ps: f64) -> Row {
    let ours_as_signoff_ps = rounded(as_signoff_ps);
    Row {
        item: failed.item.clone(),
        slew_ps: rounded(slew_ps),
        load_ff: rounded(load_ff),
        z_capacitance_ff: rounded(z_ff),
        table_ps: rounded(failed.table_ps),
        signoff_ps: rounded(nearer_end(failed.signoff_ps, ours_as_signoff_ps)),
        ours_as_signoff_ps,
        ours_project_ps: rounded(project_ps),
    }
}

pub fn csv(rows: &[Row]) -> String {
    let mut text = String::from(HEADER);
    text.push('\n');
    for row in rows {
        text.push_str(&row.line());
        text.push('\n');
    }
    text
}

/// Rows of a reconciled CSV with their explained column, which must agree with their numbers.
pub fn read_rows(text: &str, file: &Path) -> Result<Vec<(Row, bool)>, String> {
    let mut rows = Vec::new();
    for (line, fields) in csv_records(text, file, HEADER)? {
        let fail = |message: String| format!("{}:{}: {}", file.display(), line, message);
        if fields[0].is_empty() || fields[0].contains(char::is_whitespace) {
            return Err(fail(format!("item `{}` is no item name", fields[0])));
        }
        let number = |column: usize| {
            fields[column].parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| {
                fail(format!("{} is `{}`, not a number", HEADER.split(',').nth(column).unwrap_or(""), fields[column]))
            })
        };
        let row = Row {
            item: fields[0].to_string(),
            slew_ps: number(1)?,
            load_ff: number(2)?,
            z_capacitance_ff: number(3)?,
            table_ps: number(4)?,
            signoff_ps: number(5)?,
            ours_as_signoff_ps: number(6)?,
            ours_project_ps: number(7)?,
        };
        let explained = match fields[8] {
            "yes" => true,
            "no" => false,
            other => return Err(fail(format!("explained is `{}`, not yes or no", other))),
        };
        if explained != row.explained() {
            return Err(fail(format!(
                "explained is {} but the numbers say {}",
                fields[8],
                if row.explained() { "yes" } else { "no" }
            )));
        }
        rows.push((row, explained));
    }
    Ok(rows)
}

// simulation

/// A library that the report read, with its corner and the header it was written with.
struct Given {
    library: Library,
    corner: Corner,
    header: KitHeader,
}

/// The timing group and tables of one item.
struct Arc<'a> {
    kind: ArcKind,
    delay: Option<&'a Table>,
    transition: &'a Table,
}

fn arc_for<'a>(cell: &'a reader::Cell, reading: &Bench, name: &ItemName) -> Result<Arc<'a>, String> {
    let kind = match reading {
        Bench::Gate(input) if name.related == input.pin => ArcKind::Combinational,
        Bench::Gate(input) => return Err(format!("pin {} is not the input {} of this bench", name.related, input.pin)),
        Bench::Driver(reading) if name.related == reading.input => ArcKind::Combinational,
        Bench::Driver(reading) if name.related == reading.enable => ArcKind::ThreeStateEnable,
        Bench::Driver(_) => return Err(format!("pin {} is neither the input nor the enable of Z", name.related)),
    };
    let output = reading.output();
    let z = cell.pin(output).ok_or_else(|| format!("cell {} has no pin {}", cell.name, output))?;
    let mut groups = z.timing.iter().filter(|timing| {
        timing.related_pin == name.related
            && reader::arc_kind(timing.timing_type.as_deref()) == Ok(kind)
            && name.sense.as_ref().is_none_or(|sense| {
                timing.timing_sense.as_deref().is_some_and(|given| given.starts_with(sense.as_str()))
            })
    });
    let group =
        groups.next().ok_or_else(|| format!("{} has no {} group from {}", output, kind.name(), name.related))?;
    if groups.next().is_some() {
        return Err(format!("{} has two {} groups from {}", output, kind.name(), name.related));
    }
    let (delay, transition) = match name.edge {
        Edge::Rise => (&group.cell_rise, &group.rise_transition),
        Edge::Fall => (&group.cell_fall, &group.fall_transition),
    };
    if name.quantity == Quantity::Delay && delay.is_none() {
        return Err(format!("the {} group from {} has no cell_{}", kind.name(), name.related, name.edge));
    }
    let transition = transition
        .as_ref()
        .ok_or_else(|| format!("the {} group from {} has no {}_transition", kind.name(), name.related, name.edge))?;
    Ok(Arc { kind, delay: delay.as_ref(), transition })
}

/// One item's place among the points of its cell's run.
struct Planned {
    failed: usize,
    quantity: Quantity,
    as_signoff: usize,
    project: usize,
    slew: f64,
    load: f64,
    z: f64,
}

/// What the library says about the bench of a run: a driver's pins, or one input of a gate.
enum Bench {
    Driver(Reading),
    Gate(Sensitised),
}

impl Bench {
    fn output(&self) -> &'static str {
        match self {
            Bench::Driver(_) => "Z",
            Bench::Gate(_) => GATE_OUTPUT,
        }
    }

    fn z(&self, edge: Edge) -> f64 {
        match self {
            Bench::Driver(reading) => reading.z(edge),
            Bench::Gate(_) => 0.0,
        }
    }
}

struct CellRun<'a> {
    given: &'a Given,
    cell: String,
    reading: Bench,
    points: Vec<Point>,
    resistance: BTreeMap<(ArcKind, Edge), f64>,
    planned: Vec<Planned>,
}

fn plan<'a>(
    given: &'a Given,
    cell_name: &str,
    bench: Option<&str>,
    items: &[(usize, &Failed)],
) -> Result<CellRun<'a>, String> {
    let cell = given
        .library
        .cell(cell_name)
        .ok_or_else(|| format!("library {} has no cell {}", given.library.name, cell_name))?;
    let reading = match bench {
        None => Bench::Driver(reader::reading(cell)?),
        Some(pin) => Bench::Gate(
            reader::gate_reading(cell)?
                .input(pin)
                .cloned()
                .ok_or_else(|| format!("cell {} has no input {} in its function", cell_name, pin))?,
        ),
    };
    let mut run = CellRun {
        given,
        cell: cell_name.to_string(),
        reading,
        points: Vec::new(),
        resistance: BTreeMap::new(),
        planned: Vec::new(),
    };
    let mut known: BTreeMap<(ArcKind, Edge, u64, u64), (usize, usize)> = BTreeMap::new();
    for &(index, failed) in items {
        let fail = |message: String| format!("item {}: {}", failed.item, message);
        let arc = arc_for(cell, &run.reading, &failed.name).map_err(fail)?;
        let edge = failed.name.edge;
        let grid = arc.delay.unwrap_or(arc.transition);
        let slew = snap(failed.slew_ps, &grid.index_1.iter().map(|value| value * 1e12).collect::<Vec<f64>>()) * 1e-12;
        let load = snap(failed.load_ff, &grid.index_2.iter().map(|value| value * 1e15).collect::<Vec<f64>>()) * 1e-15;
        let z = run.reading.z(edge);
        if load < z {
            return Err(fail(format!(
                "load {} fF lies below {}'s own {} capacitance {} fF",
                load * 1e15,
                run.reading.output(),
                edge,
                z * 1e15
            )));
        }
        let resistance = resistance::sizing_resistance(arc.transition, edge, &given.header).map_err(fail)?;
        run.resistance.insert((arc.kind, edge), resistance);

        let points = &mut run.points;
        let &mut (as_signoff, project) =
            known.entry((arc.kind, edge, slew.to_bits(), load.to_bits())).or_insert_with(|| {
                let point = |applied: f64| Point {
                    kind: Kind::Arc(arc.kind),
                    edge,
                    transition: slew,
                    load,
                    applied,
                    pull: 0.0,
                };
                points.push(point(load));
                points.push(point(load - z));
                (points.len() - 2, points.len() - 1)
            });
        run.planned.push(Planned { failed: index, quantity: failed.name.quantity, as_signoff, project, slew, load, z });
    }
    Ok(run)
}

/// (item index, our figure with signoff's load, our figure with the project's load) in seconds
type Figures = Vec<(usize, f64, f64)>;

fn simulate(run: &CellRun, spec: &Spec, build: &Path, pool: &Pool, setup: &Setup) -> Result<Figures, String> {
    let given = run.given;
    let driver = match &run.reading {
        Bench::Driver(reading) => direct::library_driver(&run.cell, reading, spec)?,
        Bench::Gate(input) => {
            let gate = spec.gate(&run.cell).ok_or_else(|| format!("cell {} is no gate of the spec", run.cell))?;
            direct::gate_bench(&run.cell, input, netlist::read_subcircuit(&gate.netlist, &run.cell)?)?
        }
    };
    let levels = Levels::new(&given.corner, &given.header);
    let resistances = run
        .points
        .iter()
        .map(|point| match point.kind {
            Kind::Arc(kind) => run.resistance[&(kind, point.edge)],
            _ => 0.0,
        })
        .collect();
    let job = Job {
        label: format!("{} {} reconcile", driver.bench_name(), given.corner.name),
        folder: job::work_root(build).join("reconcile").join(&given.corner.name).join(format!(
            "{}{}",
            run.cell,
            driver.bench_tag()
        )),
        setup,
        templates: &SHIPPED,
        corner: &given.corner,
        driver: &driver,
        levels: &levels,
        points: run.points.clone(),
        resistances,
        lenient: false,
        finished: None,
    };
    let outcomes = pool.run(job, pool::Role::Work)?.outcomes;

    let derate = given.header.slew_derate_from_library;
    let figure = |index: usize, quantity: Quantity| -> Result<f64, String> {
        let outcome = &outcomes[index];
        let name = match quantity {
            Quantity::Delay => "zd_delay",
            Quantity::Transition => "zd_slew",
        };
        let value = outcome
            .values
            .get(name)
            .copied()
            .ok_or_else(|| format!("{}: no {} measured", outcome.point.label(), name))?;
        Ok(match quantity {
            Quantity::Delay => value,
            Quantity::Transition => value / derate,
        })
    };
    run.planned
        .iter()
        .map(|planned| {
            Ok((
                planned.failed,
                figure(planned.as_signoff, planned.quantity)?,
                figure(planned.project, planned.quantity)?,
            ))
        })
        .collect()
}

fn read_given(path: &Path, digests: &[String], spec: &Spec, kit: &KitHeader) -> Result<Given, String> {
    let bytes = fs::read(path).map_err(|error| format!("{}: cannot read: {}", path.display(), error))?;
    let digest = sha256(&bytes);
    if !digests.contains(&digest) {
        return Err(format!(
            "{}: signoff's report lists no input with this library's sha256 {}",
            path.display(),
            digest
        ));
    }
    let text = String::from_utf8(bytes).map_err(|_| format!("{}: text is not valid UTF-8", path.display()))?;
    let library = reader::parse(&text, path).map_err(|error| error.to_string())?;
    let corner = direct::corner_of(&library, &spec.corners)?.clone();
    let header = direct::library_header(&library, kit)?;
    Ok(Given { library, corner, header })
}

/// Simulates every failed delay and slew item of signoff's report with both load conventions and
/// writes the CSV. Items that the convention does not explain are listed as such, not failed.
pub fn reconcile(
    report_path: &Path,
    library_paths: &[PathBuf],
    spec: &Spec,
    build: &Path,
    out: &Path,
    rows_out: Option<&Path>,
    pool: &Pool,
    setup: &Setup,
) -> Result<String, String> {
    let text = fs::read_to_string(report_path)
        .map_err(|error| format!("{}: cannot read: {}", report_path.display(), error))?;
    let report = parse_report(&text, report_path)?;
    if library_paths.is_empty() {
        return Err("no library given".to_string());
    }
    let kit = header::read(&spec.kit.header).map_err(|error| error.to_string())?;
    let mut given: BTreeMap<String, Given> = BTreeMap::new();
    for path in library_paths {
        let library = read_given(path, &report.digests, spec, &kit)?;
        let corner = library.corner.name.clone();
        if given.insert(corner.clone(), library).is_some() {
            return Err(format!("two libraries are given for corner {}", corner));
        }
    }

    // one run per cell and corner, and per input of a gate, in the report's order
    let mut keys: Vec<(String, String, Option<String>)> = Vec::new();
    let mut groups: Vec<Vec<(usize, &Failed)>> = Vec::new();
    for (index, failed) in report.failed.iter().enumerate() {
        let bench = (failed.name.output == GATE_OUTPUT).then(|| failed.name.related.clone());
        let key = (failed.name.corner.clone(), failed.name.cell.clone(), bench);
        match keys.iter().position(|other| *other == key) {
            Some(place) => groups[place].push((index, failed)),
            None => {
                keys.push(key);
                groups.push(vec![(index, failed)]);
            }
        }
    }
    let mut runs = Vec::new();
    for ((corner, cell, bench), items) in keys.iter().zip(&groups) {
        let library = given
            .get(corner)
            .ok_or_else(|| format!("no library of corner {} is given, which item {} needs", corner, items[0].1.item))?;
        runs.push(
            plan(library, cell, bench.as_deref(), items)
                .map_err(|message| format!("{} {}: {}", cell, corner, message))?,
        );
    }

    let results: Vec<Result<Figures, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = runs
            .iter()
            .map(|run| {
                scope.spawn(move || {
                    let timer = Timer::start();
                    let result = simulate(run, spec, build, pool, setup)
                        .map_err(|message| format!("{} {}: {}", run.cell, run.given.corner.name, message));
                    pool.progress(&format!(
                        "{} {} reconcile: {} points, {:.1} s",
                        run.cell,
                        run.given.corner.name,
                        run.points.len(),
                        timer.seconds()
                    ));
                    result
                })
            })
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().unwrap_or_else(|_| Err("a reconcile thread panicked".to_string())))
            .collect()
    });
    let mut figures = BTreeMap::new();
    let mut errors = Vec::new();
    for result in results {
        match result {
            Ok(list) => {
                figures.extend(list.into_iter().map(|(index, as_signoff, project)| (index, (as_signoff, project))))
            }
            Err(message) => errors.push(message),
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }

    let mut rows = Vec::new();
    for run in &runs {
        for planned in &run.planned {
            let failed = &report.failed[planned.failed];
            let (as_signoff, project) = figures[&planned.failed];
            rows.push((
                planned.failed,
                row(
                    failed,
                    planned.slew * 1e12,
                    planned.load * 1e15,
                    planned.z * 1e15,
                    as_signoff * 1e12,
                    project * 1e12,
                ),
            ));
        }
    }
    rows.sort_by_key(|(index, _)| *index);
    let rows: Vec<Row> = rows.into_iter().map(|(_, row)| row).collect();
    if let Some(parent) = out.parent() {
        fs::create_dir_all(parent).map_err(|error| format!("{}: {}", parent.display(), error))?;
    }
    fs::write(out, csv(&rows)).map_err(|error| format!("{}: {}", out.display(), error))?;
    if let Some(path) = rows_out {
        let text: String =
            rows.iter().filter_map(|row| row.pending_row(&report.name)).map(|line| line + "\n").collect();
        fs::write(path, text).map_err(|error| format!("{}: {}", path.display(), error))?;
    }

    let explained = rows.iter().filter(|row| row.explained()).count();
    Ok(format!(
        "{} of {} failed delay and slew items are explained by the load convention, {} other failed items of the arcs check are not reconciled, CSV {}",
        explained,
        rows.len(),
        report.others,
        out.display()
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn figures_keep_four_significant_digits() {
        assert_eq!(significant(113.94), "113.9");
        assert_eq!(significant(4.1534), "4.153");
        assert_eq!(significant(29.9), "29.9");
        assert_eq!(significant(1000.4), "1000");
        assert_eq!(significant(0.012345), "0.01235");
        assert_eq!(significant(-55.51), "-55.51");
        assert_eq!(significant(0.0), "0");
    }

    fn explained_row(table_ps: f64) -> Row {
        Row {
            item: "cell/tt/delay/A-Z/fall".to_string(),
            slew_ps: 40.0,
            load_ff: 4.153,
            z_capacitance_ff: 2.827,
            table_ps,
            signoff_ps: 113.9,
            ours_as_signoff_ps: 113.94,
            ours_project_ps: 100.5,
        }
    }

    #[test]
    fn only_an_explained_item_gets_a_pending_row() {
        let row = explained_row(100.4);
        assert_eq!(
            row.pending_row("kit").unwrap(),
            "kit:arcs:cell/tt/delay/A-Z/fall tool: signoff loads Z with the index 4.153 fF, counting Z's own 2.827 fF twice; at that load ngspice here gives 113.9 ps (signoff 113.9 ps), at the index less Z 100.5 ps against the table's 100.4 ps"
        );
        // the table 5.1 % off the own figure at the index less Z
        assert!(explained_row(100.5 * 1.051).pending_row("kit").is_none());
        assert!(explained_row(100.5 * 0.949).pending_row("kit").is_none());
    }

    fn quiet() -> Pool<'static> {
        Pool::new(2, &|_| {}).unwrap()
    }
    use serde_json::json;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs().max(1e-30)
    }

    const DELAY: &str = "sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/TE-Z/rise";
    const SLEW: &str = "sky130_fd_sc_hd__einvp_1/tt_025C_1v80/slew/TE-Z/rise";

    // item names

    #[test]
    fn names_give_cell_corner_quantity_arc_and_edge() {
        let name = parse_name("sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/TE_B-Z/rise").unwrap();
        assert_eq!(name.cell, "sky130_fd_sc_hd__ebufn_2");
        assert_eq!(name.corner, "tt_025C_1v80");
        assert_eq!(name.quantity, Quantity::Delay);
        assert_eq!(name.related, "TE_B");
        assert_eq!(name.sense, None);
        assert_eq!(name.edge, Edge::Rise);
        assert_eq!(name.place, None);

        let name = parse_name("c/k/slew/A-Z~neg/fall/between").unwrap();
        assert_eq!(
            (name.quantity, name.related.as_str(), name.sense.as_deref(), name.edge),
            (Quantity::Transition, "A", Some("neg"), Edge::Fall)
        );
        assert_eq!(name.place.as_deref(), Some("between"));
        assert_eq!(parse_name("c/k/delay/A-Z~pos/rise/bend2").unwrap().place.as_deref(), Some("bend2"));
    }

    #[test]
    fn a_gate_arc_ends_on_y() {
        assert_eq!(arc_of("B-Y"), Ok(("B".to_string(), None, "Y".to_string())));
        assert_eq!(arc_of("A-Y~neg"), Ok(("A".to_string(), Some("neg".to_string()), "Y".to_string())));
        assert_eq!(arc_of("TE_B-Z"), Ok(("TE_B".to_string(), None, "Z".to_string())));
        for garbled in ["B-Q", "B-y", "B-YY", "B-Y-", "-Y", "B Y", "B-Y~up", "Y"] {
            assert!(arc_of(garbled).is_err(), "`{garbled}` was taken");
        }
        assert!(arc_of("B-Q").unwrap_err().contains("ends on neither Z nor Y"));
        assert!(arc_of("-Y").unwrap_err().contains("no plain related pin"));

        let name = parse_name("zd_case_nand2/tt_025C_1v80/delay/B-Y/rise").unwrap();
        assert_eq!((name.cell.as_str(), name.related.as_str(), name.output.as_str()), ("zd_case_nand2", "B", "Y"));
        assert_eq!((name.quantity, name.edge, name.sense, name.place), (Quantity::Delay, Edge::Rise, None, None));
        assert_eq!(parse_name(DELAY).unwrap().output, "Z");
        assert!(parse_name("zd_case_nand2/tt_025C_1v80/delay/B-Q/rise").is_err());
    }

    #[test]
    fn garbled_names_fail() {
        for garbled in [
            "",
            "c/k/delay/A-Z",
            "c/k/delay/A-Z/rise/between/more",
            "c/k/capacitance/A-Z/rise",
            "c/k/delay/A-Q/rise",
            "c/k/delay/A/rise",
            "c/k/delay/-Z/rise",
            "c/k/delay/1A-Z/rise",
            "c/k/delay/A-Z~non/rise",
            "c/k/delay/A@B-Z/rise",
            "c/k/delay/A-Z/up",
            "c/k/delay/A-Z/rise/beside",
            "c/k/delay/A-Z/rise/bend",
            "c/k/delay/A-Z/rise/bendx",
            "/k/delay/A-Z/rise",
            "c k/k/delay/A-Z/rise",
        ] {
            assert!(parse_name(garbled).is_err(), "`{garbled}` was taken");
        }
    }

    #[test]
    fn only_delay_and_slew_items_are_timing_items() {
        assert!(is_timing(DELAY));
        assert!(is_timing(SLEW));
        assert!(!is_timing("c/k/capacitance/A"));
        assert!(!is_timing("configuration"));
        // a garbled delay item still counts, so that its parse fails loudly
        assert!(is_timing("c/k/delay"));
    }

    // item text

    #[test]
    fn text_gives_slew_and_load() {
        let text = "the table gives 60.07 ps at slew 67.5 ps (a straight ramp), load 3.353 fF, Z starting at 0 V; ngspice 81.84 ps (-26.6%, allowed 4.09 ps) from A=1 TE_B=1";
        assert_eq!(point_of(text), Ok((67.5, 3.353)));
        assert_eq!(
            point_of("the table gives 1 ps at slew 1.25e+04 ps (a straight ramp), load 132.9 fF; ngspice 2 ps"),
            Ok((12500.0, 132.9))
        );
    }

    #[test]
    fn garbled_text_fails() {
        let good = "the table gives 60.07 ps at slew 67.5 ps (a straight ramp), load 3.353 fF, Z starting at 0 V";
        assert!(point_of(good).is_ok());
        for garbled in [
            "",
            "the table gives 60.07 ps, load 3.353 fF",
            "the table gives 60.07 ps at slew 67.5 ps (a straight ramp)",
            "the table gives 60.07 ps at slew 67.5 ns (a straight ramp), load 3.353 fF",
            "the table gives 60.07 ps at slew 67.5 ps (a straight ramp), load 3.353 pF",
            "the table gives 60.07 ps at slew 6x.5 ps (a straight ramp), load 3.353 fF",
            "the table gives 60.07 ps at slew 67.5 ps (a straight ramp), load nan fF",
            "the table gives 60.07 ps at slew 0 ps (a straight ramp), load 3.353 fF",
            "the table gives 60.07 ps at slew 67.5 ps (a straight ramp), load -3.353 fF",
            "the table gives 60.07 ps at slew 67.5ps (a straight ramp), load 3.353 fF",
        ] {
            assert!(point_of(garbled).is_err(), "`{garbled}` was taken");
        }
    }

    #[test]
    fn printed_values_snap_to_entries_and_midpoints() {
        let index = [10.0, 40.0, 67.5, 95.0, 187.5, 200.0, 1000.0, 1500.0];
        assert_eq!(snap(67.5, &index), 67.5);
        // 193.75 prints as 193.8, and 1250 as 1250
        assert_eq!(snap(193.8, &index), 193.75);
        assert_eq!(snap(1250.0, &index), 1250.0);
        // a bend or a foreign point stays as printed
        assert_eq!(snap(120.0, &index), 120.0);
        assert_eq!(snap(193.6, &index), 193.6);
        let loads = [3.353211, 5.053211];
        assert_eq!(snap(3.353, &loads), 3.353211);
        assert_eq!(snap(4.203, &loads), 4.203211);
        assert_eq!(snap(3.352, &loads), 3.352);
    }

    #[test]
    fn snap_takes_the_nearer_of_two_candidates_in_either_order() {
        assert_eq!(snap(1.0, &[0.9999, 1.0004]), 0.9999);
        assert_eq!(snap(1.0, &[0.9996, 1.0001]), 1.0001);
    }

    // decision

    #[test]
    fn nearer_end_of_signoff_range() {
        assert_eq!(nearer_end([80.0, 90.0], 70.0), 80.0);
        assert_eq!(nearer_end([80.0, 90.0], 100.0), 90.0);
        assert_eq!(nearer_end([80.0, 90.0], 84.0), 80.0);
        assert_eq!(nearer_end([80.0, 90.0], 86.0), 90.0);
    }

    fn decided(table: f64, signoff: f64, as_signoff: f64, project: f64) -> bool {
        Row {
            item: DELAY.to_string(),
            slew_ps: 60.0,
            load_ff: 7.0,
            z_capacitance_ff: 1.4,
            table_ps: table,
            signoff_ps: signoff,
            ours_as_signoff_ps: as_signoff,
            ours_project_ps: project,
        }
        .explained()
    }

    #[test]
    fn signoff_agreement_just_inside_and_past_five_percent() {
        assert!(decided(100.0, 100.0, 104.99, 100.0));
        assert!(!decided(100.0, 100.0, 105.01, 100.0));
        assert!(decided(100.0, 100.0, 95.01, 100.0));
        assert!(!decided(100.0, 100.0, 94.99, 100.0));
    }

    #[test]
    fn table_agreement_just_inside_and_past_five_percent() {
        assert!(decided(104.99, 100.0, 100.0, 100.0));
        assert!(!decided(105.01, 100.0, 100.0, 100.0));
        assert!(decided(95.01, 100.0, 100.0, 100.0));
        assert!(!decided(94.99, 100.0, 100.0, 100.0));
    }

    #[test]
    fn two_picosecond_rule_on_both_comparisons() {
        assert!(decided(20.0, 20.0, 21.99, 20.0));
        assert!(!decided(20.0, 20.0, 22.01, 20.0));
        assert!(decided(20.0, 20.0, 18.01, 20.0));
        assert!(!decided(20.0, 20.0, 17.99, 20.0));
        assert!(decided(21.99, 20.0, 20.0, 20.0));
        assert!(!decided(22.01, 20.0, 20.0, 20.0));
        assert!(decided(18.01, 20.0, 20.0, 20.0));
        assert!(!decided(17.99, 20.0, 20.0, 20.0));
    }

    #[test]
    fn both_comparisons_must_hold() {
        // signoff agrees and the table does not, and the other way round
        assert!(!decided(60.0, 82.0, 83.0, 70.0));
        assert!(!decided(60.0, 82.0, 70.0, 60.5));
        assert!(decided(60.0, 82.0, 83.0, 60.5));
        assert!(!decided(f64::NAN, 82.0, 83.0, 60.5));
    }

    fn gate_row(z_capacitance_ff: f64) -> Row {
        Row {
            item: "zd_case_nand2/tt_025C_1v80/delay/B-Y/fall".to_string(),
            slew_ps: 60.0,
            load_ff: 7.0,
            z_capacitance_ff,
            table_ps: 82.0,
            signoff_ps: 82.0,
            ours_as_signoff_ps: 82.0,
            ours_project_ps: 82.0,
        }
    }

    #[test]
    fn a_load_without_own_capacitance_explains_nothing() {
        // both figures agree, so only the own capacitance decides
        assert!(!gate_row(0.0).explained());
        assert!(gate_row(1.0).explained());
        assert!(gate_row(0.000001).explained());
        assert!(!gate_row(-1.0).explained());
        assert!(gate_row(0.0).pending_row("kit").is_none());

        // a CSV that calls a row of no own capacitance explained is refused
        let line = gate_row(0.0).line();
        assert!(line.ends_with(",0.000000,82.000000,82.000000,82.000000,82.000000,no"), "{line}");
        let yes = format!("{HEADER}\n{}yes\n", line.strip_suffix("no").unwrap());
        let error = read_rows(&yes, Path::new("gate.csv")).unwrap_err();
        assert!(error.contains("gate.csv:2: explained is yes but the numbers say no"), "{error}");
    }

    fn failed(signoff: [f64; 2]) -> Failed {
        Failed {
            item: DELAY.to_string(),
            name: parse_name(DELAY).unwrap(),
            slew_ps: 60.0,
            load_ff: 7.0,
            table_ps: 141.7177,
            signoff_ps: signoff,
        }
    }

    #[test]
    fn row_takes_the_signoff_end_nearer_to_our_run() {
        let low = row(&failed([150.0, 160.0]), 60.0, 7.0, 1.4, 149.0, 141.0);
        assert_eq!(low.signoff_ps, 150.0);
        let high = row(&failed([150.0, 160.0]), 60.0, 7.0, 1.4, 161.0, 141.0);
        assert_eq!(high.signoff_ps, 160.0);
        assert!(low.explained() && high.explained());
    }

    #[test]
    fn csv_reads_back_with_the_same_decision() {
        let rows = vec![
            row(&failed([150.123456789, 160.0]), 60.0, 7.0000001, 1.4, 149.987654321, 141.11111111),
            row(&failed([190.0, 200.0]), 60.0, 7.0, 1.4, 149.0, 141.0),
        ];
        let text = csv(&rows);
        assert!(text.starts_with(&format!("{HEADER}\n")));
        assert!(text.lines().nth(1).unwrap().ends_with(",yes"));
        assert!(text.lines().nth(2).unwrap().ends_with(",no"));
        let read = read_rows(&text, Path::new("rows.csv")).unwrap();
        assert_eq!(read, vec![(rows[0].clone(), true), (rows[1].clone(), false)]);
    }

    #[test]
    fn rounding_at_the_limit_keeps_the_decision() {
        // 105.0000004 rounds to 105.000000, which lies exactly on the limit
        let at_limit = row(&failed([100.0, 100.0]), 60.0, 7.0, 1.4, 105.0000004, 141.7177);
        let text = csv(std::slice::from_ref(&at_limit));
        let (read, explained) = read_rows(&text, Path::new("limit.csv")).unwrap().remove(0);
        assert_eq!(read, at_limit);
        assert_eq!(explained, at_limit.explained());
    }

    #[test]
    fn garbled_csv_fails() {
        let good = format!("{DELAY},60.000000,7.000000,1.400000,141.717700,150.000000,149.000000,141.000000,yes");
        let text = |line: &str| format!("{HEADER}\n{good}\n{line}\n");
        let fails = |text: &str, wanted: &str| {
            let error = read_rows(text, Path::new("garbled.csv")).unwrap_err();
            assert!(error.contains(wanted), "`{error}` lacks `{wanted}`");
        };
        assert_eq!(read_rows(&format!("{HEADER}\n{good}\n"), Path::new("good.csv")).unwrap().len(), 1);
        fails(&text(&good.replace(",yes", ",no")), "explained is no but the numbers say yes");
        fails(&text(&good.replace(",149.000000,", ",170.000000,")), "explained is yes but the numbers say no");
        fails(&text(&good.replace(",yes", ",maybe")), "not yes or no");
        fails(&text(&good.replace(",yes", "")), "8 columns");
        fails(&text(&good.replace("141.717700", "14l.7177")), "table_ps");
        fails(&text(&good.replace("150.000000", "inf")), "signoff_ps");
        fails(&text(&good.replace(DELAY, "")), "no item name");
        fails(&text(""), ":3: 1 columns");
        fails(&format!("item,slew_ps\n{good}\n"), ":1: header");
        fails("", "empty file");
    }

    // report

    fn item(name: &str, status: &str, ngspice: serde_json::Value) -> serde_json::Value {
        json!({
            "gate": true,
            "name": name,
            "status": status,
            "table_ps": 141.7177,
            "ngspice_ps": ngspice,
            "text": "the table gives 141.7 ps at slew 60 ps (a straight ramp), load 7 fF, Z starting at 0 V; ngspice 160 ps (-11.4%, allowed 8 ps) from A=0 TE=0",
        })
    }

    fn report_json(items: Vec<serde_json::Value>, digest: &str) -> String {
        json!({
            "name": "case",
            "checks": {"arcs": {"status": "fail", "items": items}},
            "inputs": {"tiny.lib": digest},
        })
        .to_string()
    }

    #[test]
    fn report_gives_the_failed_timing_items() {
        let text = report_json(
            vec![
                json!({"name": "sky130_fd_sc_hd__einvp_1/tt_025C_1v80/capacitance/A", "status": "fail", "text": "capacitance is 1.29 fF"}),
                item(DELAY, "pass", json!([140.0, 141.0])),
                item(SLEW, "fail", json!([161.0, 160.0])),
            ],
            "ab12",
        );
        let report = parse_report(&text, Path::new("report.json")).unwrap();
        assert_eq!(report.others, 1);
        assert_eq!(report.digests, vec!["ab12".to_string()]);
        assert_eq!(report.failed.len(), 1);
        let failed = &report.failed[0];
        assert_eq!(failed.item, SLEW);
        assert_eq!((failed.slew_ps, failed.load_ff, failed.table_ps), (60.0, 7.0, 141.7177));
        assert_eq!(failed.signoff_ps, [160.0, 161.0]);
    }

    #[test]
    fn garbled_reports_fail() {
        let fails = |text: &str, wanted: &str| {
            let error = parse_report(text, Path::new("report.json")).unwrap_err();
            assert!(error.contains(wanted), "`{error}` lacks `{wanted}`");
        };
        fails("{", "not JSON");
        fails("", "not JSON");
        fails(r#"{"checks": {"arcs": {"status": "fail", "items": 3}}, "inputs": {}}"#, "checks.arcs.items");
        fails(r#"{"checks": {"arcs": {"status": "fail"}}, "inputs": {}}"#, "checks.arcs.items");
        fails(r#"{"checks": {"arcs": {"status": "fail", "items": []}}}"#, "no inputs");
        fails(r#"{"checks": {"arcs": {"status": "fail", "items": []}}, "inputs": {"a.lib": 7}}"#, "digest");
        fails(r#"{"checks": {"arcs": {"status": "fail", "items": []}}, "inputs": {}}"#, "no configuration name");
        fails(
            r#"{"name": "", "checks": {"arcs": {"status": "fail", "items": []}}, "inputs": {}}"#,
            "no configuration name",
        );
        fails(&report_json(vec![json!({"status": "fail"})], "ab"), "no name or status");
        fails(&report_json(vec![item(DELAY, "fail", json!([150.0]))], "ab"), "two numbers");
        fails(&report_json(vec![item(DELAY, "fail", json!([]))], "ab"), "two numbers");
        fails(&report_json(vec![item(DELAY, "fail", json!([150.0, "x"]))], "ab"), "two numbers");
        fails(
            &report_json(vec![item("c/k/delay/A-Q/rise", "fail", json!([1.0, 2.0]))], "ab"),
            "ends on neither Z nor Y",
        );
        let mut missing = item(DELAY, "fail", json!([1.0, 2.0]));
        missing.as_object_mut().unwrap().remove("table_ps");
        fails(&report_json(vec![missing], "ab"), "no table_ps");
        let mut garbled = item(DELAY, "fail", json!([1.0, 2.0]));
        garbled["text"] = json!("in ngspice Z never crosses the thresholds, from A=0 TE=0");
        fails(&report_json(vec![garbled], "ab"), "at slew");

        // every garbled item is named, not only the first
        let error = parse_report(
            &report_json(vec![item(DELAY, "fail", json!([])), item(SLEW, "fail", json!([]))], "ab"),
            Path::new("report.json"),
        )
        .unwrap_err();
        assert!(error.contains(DELAY) && error.contains(SLEW), "{error}");
    }

    fn with_status(status: serde_json::Value, items: Vec<serde_json::Value>) -> String {
        json!({"name": "case", "checks": {"arcs": {"status": status, "items": items}}, "inputs": {"tiny.lib": "ab"}})
            .to_string()
    }

    #[test]
    fn arcs_check_that_judged_its_items_is_taken() {
        let items = || vec![item(DELAY, "fail", json!([150.0, 151.0]))];
        for status in ["pass", "fail", "open"] {
            let report = parse_report(&with_status(json!(status), items()), Path::new("report.json")).unwrap();
            assert_eq!(report.failed.len(), 1, "{status}");
        }
    }

    #[test]
    fn arcs_check_that_did_not_run_is_refused() {
        let fails = |text: &str, wanted: &str| {
            let error = parse_report(text, Path::new("report.json")).unwrap_err();
            assert!(error.starts_with("report.json: ") && error.contains(wanted), "`{error}` lacks `{wanted}`");
        };
        // signoff's own form of a check that could not run: one error item named run
        let run = json!({"name": "run", "status": "error", "text": "the check judged nothing"});
        fails(&with_status(json!("error"), vec![run]), "checks.arcs.status is `error`");
        fails(&with_status(json!("error"), vec![]), "checks.arcs.status is `error`");
        fails(&with_status(json!("error"), vec![item(DELAY, "fail", json!([150.0, 151.0]))]), "status is `error`");
        fails(&with_status(json!("n/a"), vec![]), "checks.arcs.status is `n/a`");
        fails(&with_status(json!("skipped"), vec![]), "checks.arcs.status is `skipped`");
        fails(&with_status(json!("PASS"), vec![]), "checks.arcs.status is `PASS`");
        fails(&with_status(json!(1), vec![]), "checks.arcs has no status");
        fails(r#"{"checks": {"arcs": {"items": []}}, "inputs": {}}"#, "checks.arcs has no status");
        fails(r#"{"checks": {"liberty": {"status": "pass", "items": []}}, "inputs": {}}"#, "no check arcs");
        fails(r#"{"inputs": {}}"#, "no check arcs");
    }

    #[test]
    fn an_empty_list_of_failures_is_no_error() {
        let report = parse_report(
            &report_json(vec![item(DELAY, "pass", json!([140.0, 141.0]))], "ab"),
            Path::new("report.json"),
        )
        .unwrap();
        assert!(report.failed.is_empty());
        assert_eq!(report.others, 0);
    }

    // planning, without ngspice

    fn given() -> Given {
        let spec = crate::spec::read(&case("reconcile/spec.toml")).unwrap();
        let library = reader::read(&case("reconcile/tiny.lib")).unwrap();
        let corner = direct::corner_of(&library, &spec.corners).unwrap().clone();
        let kit = header::read(&spec.kit.header).unwrap();
        let header = direct::library_header(&library, &kit).unwrap();
        Given { library, corner, header }
    }

    fn failing(name: &str, slew_ps: f64, load_ff: f64) -> Failed {
        Failed {
            item: name.to_string(),
            name: parse_name(name).unwrap(),
            slew_ps,
            load_ff,
            table_ps: 100.0,
            signoff_ps: [110.0, 111.0],
        }
    }

    /// Points of the plan, and the places of each item's two runs among them.
    type Plan = (Vec<Point>, Vec<(usize, usize)>);

    fn planned(items: &[Failed]) -> Result<Plan, String> {
        let given = given();
        let listed: Vec<(usize, &Failed)> = items.iter().enumerate().collect();
        let run = plan(&given, "sky130_fd_sc_hd__einvp_1", None, &listed)?;
        Ok((run.points.clone(), run.planned.iter().map(|planned| (planned.as_signoff, planned.project)).collect()))
    }

    #[test]
    fn each_point_runs_with_both_loads_once() {
        let (points, places) = planned(&[failing(DELAY, 60.0, 7.0), failing(SLEW, 60.0, 7.0)]).unwrap();
        assert_eq!(points.len(), 2, "delay and slew of one point share its runs");
        assert_eq!(places, vec![(0, 1), (0, 1)]);
        assert_eq!(points[0].kind, Kind::Arc(ArcKind::ThreeStateEnable));
        assert!(near(points[0].transition, 60e-12) && near(points[0].load, 7e-15));
        assert!(near(points[0].applied, 7e-15));
        assert!(near(points[1].applied, 7e-15 - 1.4e-15));

        // 45 ps and 5.5 fF are the midpoints of the grid, printed as signoff prints them
        let (points, places) =
            planned(&[failing(DELAY, 60.0, 7.0), failing(&format!("{DELAY}/between"), 45.0, 5.5)]).unwrap();
        assert_eq!(points.len(), 4);
        assert_eq!(places, vec![(0, 1), (2, 3)]);
        assert!(near(points[2].transition, 45e-12) && near(points[3].applied, 5.5e-15 - 1.4e-15));
    }

    #[test]
    fn items_the_library_cannot_serve_fail() {
        let fails = |item: Failed, wanted: &str| {
            let error = planned(&[failing(DELAY, 60.0, 7.0), item]).map(|_| ()).unwrap_err();
            assert!(error.contains(wanted), "`{error}` lacks `{wanted}`");
        };
        fails(
            failing("sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/B-Z/rise", 60.0, 7.0),
            "neither the input nor the enable",
        );
        fails(
            failing("sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/A-Z/rise", 60.0, 7.0),
            "no combinational group from A",
        );
        fails(failing("sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/TE-Z/fall", 60.0, 7.0), "no cell_fall");
        fails(
            failing("sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/TE-Z~neg/rise", 60.0, 7.0),
            "no three_state_enable group",
        );
        fails(failing(DELAY, 60.0, 1.39), "below Z's own rise capacitance");
        assert!(planned(&[failing(DELAY, 60.0, 1.41)]).is_ok());
        assert!(planned(&[failing("sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/TE-Z~pos/rise", 60.0, 7.0)]).is_ok());

        let given = given();
        let listed = [(0, &failing(DELAY, 60.0, 7.0))];
        let error = plan(&given, "nokit_einvp_1", None, &listed).map(|_| ()).unwrap_err();
        assert!(error.contains("no cell nokit_einvp_1"), "{error}");
    }

    #[test]
    fn a_library_that_signoff_did_not_read_fails() {
        let spec = crate::spec::read(&case("reconcile/spec.toml")).unwrap();
        let kit = header::read(&spec.kit.header).unwrap();
        let path = case("reconcile/tiny.lib");
        let digest = sha256(&fs::read(&path).unwrap());
        assert!(read_given(&path, std::slice::from_ref(&digest), &spec, &kit).is_ok());
        let error = read_given(&path, &["0".repeat(64)], &spec, &kit).map(|_| ()).unwrap_err();
        assert!(error.contains("no input with this library's sha256"), "{error}");
        let error = read_given(&case("reconcile/absent.lib"), &[digest], &spec, &kit).map(|_| ()).unwrap_err();
        assert!(error.contains("cannot read"), "{error}");
    }

    #[test]
    fn unreadable_inputs_fail_before_any_run() {
        let spec = crate::spec::read(&case("reconcile/spec.toml")).unwrap();
        let folder = std::env::temp_dir().join(format!("zone-drift-reconcile-inputs-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let out = folder.join("out.csv");
        let library = case("reconcile/tiny.lib");
        let error = reconcile(
            &folder.join("absent.json"),
            std::slice::from_ref(&library),
            &spec,
            &folder,
            &out,
            None,
            &quiet(),
            &Setup::full(spec.kit.models.clone(), spec.options.clone()),
        )
        .unwrap_err();
        assert!(error.contains("cannot read"), "{error}");

        let report = folder.join("report.json");
        let full = Setup::full(spec.kit.models.clone(), spec.options.clone());
        fs::write(&report, report_json(vec![item(DELAY, "fail", json!([150.0, 151.0]))], "ab")).unwrap();
        let error = reconcile(&report, &[library], &spec, &folder, &out, None, &quiet(), &full).unwrap_err();
        assert!(error.contains("sha256"), "{error}");
        let error = reconcile(&report, &[], &spec, &folder, &out, None, &quiet(), &full).unwrap_err();
        assert!(error.contains("no library"), "{error}");
        assert!(!out.exists());
        fs::remove_dir_all(&folder).unwrap();
    }
}
