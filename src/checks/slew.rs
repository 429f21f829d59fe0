use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::characterise::refine::interpolate;
use crate::common::GATE_OUTPUT;
use crate::common::{count, Edge, Table};
use crate::liberty::reader::{self, Cell, Library, Pin, Timing};

const RELATIVE: f64 = 1e-3;
const ABSOLUTE: f64 = 0.1e-12;

const NS: f64 = 1e-9;
const PF: f64 = 1e-12;

const TAG: &str = "zd_slew";
const MODULE: &str = "slew_test";

/// Fractions of the common index_1 range at which the slews of a and en are tried, in turn.
const DATA_FRACTIONS: [f64; 4] = [0.31, 0.37, 0.23, 0.43];
const ENABLE_FRACTIONS: [f64; 4] = [0.61, 0.67, 0.53, 0.73];

pub const CSV_HEADER: &str =
    "library,cell,enable_arcs,edge,data_slew_ns,enable_slew_ns,load_pf,combinational_ns,enable_ns,disable_ns,expected_ns,found_ns,result,note";

/// Whether u1's enable pin to Z arcs are timed or disabled with set_disable_timing.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Arcs {
    Timed,
    Disabled,
}

impl Arcs {
    pub fn name(self) -> &'static str {
        match self {
            Arcs::Timed => "timed",
            Arcs::Disabled => "disabled",
        }
    }
}

/// One slew at u1/Z, in seconds and farads. None stands for an arc edge the library leaves out,
/// and an expected or found None for no slew at all (OpenSTA prints -INF).
#[derive(Debug, Clone, PartialEq)]
pub struct Item {
    pub library: String,
    pub cell: String,
    pub data_pin: String,
    pub enable_pin: String,
    pub arcs: Arcs,
    pub edge: Edge,
    pub data_slew: f64,
    pub enable_slew: f64,
    pub load: f64,
    pub combinational: Option<f64>,
    pub enable: Option<f64>,
    pub disable: Option<f64>,
    pub expected: Option<f64>,
    pub found: Option<f64>,
}

impl Item {
    pub fn passes(&self) -> bool {
        match (self.expected, self.found) {
            (Some(expected), Some(found)) => within(found, expected),
            (None, None) => true,
            _ => false,
        }
    }

    fn note(&self) -> String {
        let mut missing = Vec::new();
        if self.combinational.is_none() {
            missing.push("no combinational arc");
        }
        if self.arcs == Arcs::Timed && self.enable.is_none() {
            missing.push("no three_state_enable arc");
        }
        missing.join(" and ")
    }

    fn problem(&self) -> String {
        let mut text = format!(
            "{}: cell {} Z {} slew with the enable arcs {}: OpenSTA gave {}, expected {} (combinational {}",
            self.library,
            self.cell,
            self.edge,
            self.arcs.name(),
            ns(self.found),
            ns(self.expected),
            ns(self.combinational)
        );
        if self.arcs == Arcs::Timed {
            let _ = write!(text, ", three_state_enable {}", ns(self.enable));
        }
        let _ = write!(
            text,
            ") at {:.6} ns on {}, {:.6} ns on {} and {:.8} pF",
            self.data_slew / NS,
            self.data_pin,
            self.enable_slew / NS,
            self.enable_pin,
            self.load / PF
        );
        if let (Arcs::Timed, Some(found), Some(disable)) = (self.arcs, self.found, self.disable) {
            if disable > 0.0 && within(found, disable) {
                let _ = write!(text, "; the three_state_disable {}_transition is {:.6} ns", self.edge, disable / NS);
            }
        }
        text
    }
}

/// Whether a slew that OpenSTA gave matches the expected one within 0.1 % or 0.1 ps.
pub fn within(found: f64, expected: f64) -> bool {
    (found - expected).abs() <= (RELATIVE * expected.abs()).max(ABSOLUTE)
}

/// The largest of the values present. A NaN wins, so that it reaches the comparison and fails.
pub fn greatest(values: &[Option<f64>]) -> Option<f64> {
    values.iter().flatten().fold(None, |best: Option<f64>, &value| match best {
        Some(best) if !(value > best || value.is_nan()) => Some(best),
        _ => Some(value),
    })
}

fn ns(value: Option<f64>) -> String {
    match value {
        Some(value) => format!("{:.6} ns", value / NS),
        None => "none".to_string(),
    }
}

/// Runs the test on every library with the `sta` on PATH, writes the CSV when asked, and returns
/// the summary or every problem found.
pub fn slew_test(paths: &[PathBuf], build: &Path, out: Option<&Path>) -> Result<String, String> {
    if paths.is_empty() {
        return Err("slew test: no library given".to_string());
    }

    let mut items = Vec::new();
    let mut notes = Vec::new();
    let mut problems = Vec::new();
    let mut cells = 0;
    let mut folders: Vec<PathBuf> = Vec::new();
    for path in paths {
        let folder = run_folder(build, path, &folders);
        folders.push(folder.clone());
        let library = match reader::read(path) {
            Ok(library) => library,
            Err(error) => {
                problems.push(error.to_string());
                continue;
            }
        };
        let before = items.len();
        cells += check_library(&library, path, &folder, &mut items, &mut notes, &mut problems);
        if items.len() == before {
            problems.push(format!("{}: library {} gave no slew to compare", path.display(), library.name));
        }
    }

    if let Some(out) = out {
        if let Some(parent) = out.parent() {
            fs::create_dir_all(parent).map_err(|error| format!("{}: {}", parent.display(), error))?;
        }
        fs::write(out, csv(&items)).map_err(|error| format!("{}: {}", out.display(), error))?;
    }

    problems.extend(items.iter().filter(|item| !item.passes()).map(Item::problem));
    let mut summary = format!(
        "slew test: {} compared on {} in {}",
        count(items.len(), "item", "items"),
        count(cells, "cell", "cells"),
        count(paths.len(), "library", "libraries")
    );
    if let Some(out) = out {
        let _ = write!(summary, ", CSV {}", out.display());
    }
    for note in &notes {
        let _ = write!(summary, "\n{note}");
    }
    if problems.is_empty() {
        Ok(summary)
    } else {
        Err(format!("{summary}\n{} found:\n{}", count(problems.len(), "problem", "problems"), problems.join("\n")))
    }
}

/// build/slew/STEM, with a number after the stem when two libraries share it.
fn run_folder(build: &Path, path: &Path, taken: &[PathBuf]) -> PathBuf {
    let stem = path.file_stem().map_or_else(|| "library".to_string(), |stem| stem.to_string_lossy().into_owned());
    let mut folder = build.join("slew").join(&stem);
    let mut number = 2;
    while taken.contains(&folder) {
        folder = build.join("slew").join(format!("{stem}.{number}"));
        number += 1;
    }
    folder
}

/// Tests every cell of a library and returns how many cells it tested.
fn check_library(
    library: &Library,
    path: &Path,
    folder: &Path,
    items: &mut Vec<Item>,
    notes: &mut Vec<String>,
    problems: &mut Vec<String>,
) -> usize {
    let file = path.display();

    // table transitions are the slews at Z only without a derate
    if let Some(derate) = library.thresholds.slew_derate_from_library.filter(|&derate| derate != 1.0) {
        problems.push(format!("{file}: slew_derate_from_library is {derate}, and the test needs 1"));
        return 0;
    }
    let liberty = match fs::canonicalize(path) {
        Ok(liberty) => liberty,
        Err(error) => {
            problems.push(format!("{file}: {error}"));
            return 0;
        }
    };
    if let Some(bad) = liberty.to_str().map_or(Some('?'), |text| text.chars().find(|c| matches!(c, '{' | '}' | '\\'))) {
        problems.push(format!("{file}: the path holds `{bad}`, which the Tcl script cannot quote"));
        return 0;
    }
    let _ = fs::remove_dir_all(folder);
    if let Err(error) = fs::create_dir_all(folder) {
        problems.push(format!("{}: {error}", folder.display()));
        return 0;
    }

    let mut tested = 0;
    for cell in &library.cells {
        // the rule is about the arcs into a three-state Z, which a gate's Y is not
        let gate = cell.pin("Z").is_none() && cell.pin(GATE_OUTPUT).is_some_and(|output| output.three_state.is_none());
        if gate {
            notes.push(format!(
                "{file}: cell {} is not tested, because its output {} is never three-state",
                cell.name, GATE_OUTPUT
            ));
            continue;
        }
        let plan = match plan(cell) {
            Ok(Some(plan)) => plan,
            Ok(None) => {
                notes.push(format!(
                    "{file}: cell {} is not tested, because its Z has no combinational group or none from an enable pin",
                    cell.name
                ));
                continue;
            }
            Err(message) => {
                problems.push(format!("{file}:{}: {message}", cell.line));
                continue;
            }
        };
        let mut expected = match expectations(&plan, &file.to_string()) {
            Ok(expected) => expected,
            Err(message) => {
                problems.push(format!("{file}:{}: {message}", cell.line));
                continue;
            }
        };
        let found = match run(&plan, &liberty, folder) {
            Ok(found) => found,
            Err(message) => {
                problems.push(message);
                continue;
            }
        };

        for item in &mut expected {
            item.found = found.get(item.arcs, item.edge);
        }
        for edge in [Edge::Rise, Edge::Fall] {
            if plan.combinational.transition(edge).is_none() {
                notes.push(format!(
                    "{file}: cell {} has no combinational {edge} arc, so its Z {edge} slew is held to the other arcs, \
                     and to none once the enable arcs are disabled",
                    cell.name
                ));
            }
        }
        items.extend(expected);
        tested += 1;
    }
    tested
}

// cell plan

struct Plan<'a> {
    cell: &'a Cell,
    z: &'a Pin,
    data: &'a Pin,
    enable: &'a Pin,
    combinational: &'a Timing,
    three_state_enable: Option<&'a Timing>,
    three_state_disable: Option<&'a Timing>,
    data_slew: f64,
    enable_slew: f64,
}

trait Transition {
    fn transition(&self, edge: Edge) -> Option<&Table>;
    fn transitions(&self) -> Vec<&Table>;
}

impl Transition for Timing {
    fn transition(&self, edge: Edge) -> Option<&Table> {
        match edge {
            Edge::Rise => self.rise_transition.as_ref(),
            Edge::Fall => self.fall_transition.as_ref(),
        }
    }

    fn transitions(&self) -> Vec<&Table> {
        [Edge::Rise, Edge::Fall].into_iter().filter_map(|edge| self.transition(edge)).collect()
    }
}

/// The pins, groups and applied slews of a cell, or None when Z lacks a combinational group or
/// a group of the enable pin. A cell whose enable arc was left out whole is still tested, because
/// its disable arc must not set the slew either.
fn plan(cell: &Cell) -> Result<Option<Plan<'_>>, String> {
    let z = cell.pin("Z").ok_or_else(|| format!("cell {} has no pin Z", cell.name))?;
    let group = |kind: &str| -> Result<Option<&Timing>, String> {
        let found: Vec<&Timing> =
            z.timing.iter().filter(|timing| timing.timing_type.as_deref().unwrap_or("combinational") == kind).collect();
        match found.as_slice() {
            [] => Ok(None),
            [one] => Ok(Some(one)),
            _ => Err(format!("cell {} pin Z has {} {kind} groups", cell.name, found.len())),
        }
    };
    let combinational = group("combinational")?;
    let three_state_enable = group("three_state_enable")?;
    let three_state_disable = group("three_state_disable")?;
    let Some(combinational) = combinational else {
        return Ok(None);
    };
    let Some(enable_group) = three_state_enable.or(three_state_disable) else {
        return Ok(None);
    };

    let input = |name: &str| -> Result<&Pin, String> {
        match cell.pin(name) {
            Some(pin) if pin.direction.as_deref() == Some("input") => Ok(pin),
            _ => Err(format!("cell {}: related pin {} of Z is no input of the cell", cell.name, name)),
        }
    };
    let data = input(&combinational.related_pin)?;
    let enable = input(&enable_group.related_pin)?;
    if three_state_disable.is_some_and(|disable| disable.related_pin != enable.name) {
        return Err(format!("cell {}: the enable and disable groups of Z name other related pins", cell.name));
    }
    if data.name == enable.name {
        return Err(format!(
            "cell {}: the combinational and enable groups of Z both relate to {}",
            cell.name, data.name
        ));
    }
    for name in [&cell.name, &data.name, &enable.name] {
        if !identifier(name) {
            return Err(format!("cell {}: `{}` is no plain Verilog name", cell.name, name));
        }
    }

    // either slew is placed in the transition tables of its own arc, or the other's where its arc has none left
    let mut data_tables = combinational.transitions();
    let mut enable_tables = three_state_enable.map_or_else(Vec::new, |timing| timing.transitions());
    if data_tables.is_empty() {
        data_tables = enable_tables.clone();
    }
    if enable_tables.is_empty() {
        enable_tables = data_tables.clone();
    }
    let data_slew = slew_inside(&data_tables, &DATA_FRACTIONS, None).ok_or_else(|| {
        format!("cell {}: no slew for {} lies inside index_1 and off its points", cell.name, data.name)
    })?;
    let enable_slew = slew_inside(&enable_tables, &ENABLE_FRACTIONS, Some(data_slew)).ok_or_else(|| {
        format!("cell {}: no slew for {} lies inside index_1 and off its points", cell.name, enable.name)
    })?;

    Ok(Some(Plan {
        cell,
        z,
        data,
        enable,
        combinational,
        three_state_enable,
        three_state_disable,
        data_slew,
        enable_slew,
    }))
}

fn identifier(name: &str) -> bool {
    let mut chars = name.chars();
    chars.next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// A slew strictly inside index_1 of every graded table and away from each of their points, at the
/// first fraction of the common range that gives one, rounded to the femtosecond that the script prints.
fn slew_inside(tables: &[&Table], fractions: &[f64], other: Option<f64>) -> Option<f64> {
    let graded: Vec<&Table> =
        tables.iter().copied().filter(|table| !table.is_scalar() && !table.index_1.is_empty()).collect();
    if graded.is_empty() {
        return None;
    }
    let low = graded.iter().map(|table| table.index_1[0]).fold(f64::NEG_INFINITY, f64::max);
    let high = graded.iter().map(|table| table.index_1[table.index_1.len() - 1]).fold(f64::INFINITY, f64::min);
    fractions.iter().map(|fraction| ((low + fraction * (high - low)) / NS * 1e6).round() / 1e6 * NS).find(|&slew| {
        slew > low
            && slew < high
            && other.is_none_or(|other| (other - slew).abs() > 1e-6 * slew)
            && graded.iter().all(|table| table.index_1.iter().all(|&point| (point - slew).abs() > 1e-3 * slew))
    })
}

/// Edge capacitance of a pin as OpenSTA takes it: rise_capacitance or fall_capacitance, else capacitance.
fn capacitance(cell: &Cell, pin: &Pin, edge: Edge) -> Result<f64, String> {
    let value = match edge {
        Edge::Rise => pin.rise_capacitance,
        Edge::Fall => pin.fall_capacitance,
    };
    value
        .or(pin.capacitance)
        .ok_or_else(|| format!("cell {} pin {} has neither {edge}_capacitance nor capacitance", cell.name, pin.name))
}

/// The four items of a cell with their expected slews, before OpenSTA is asked.
fn expectations(plan: &Plan, library: &str) -> Result<Vec<Item>, String> {
    let mut timed = Vec::new();
    let mut disabled = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let load = capacitance(plan.cell, plan.z, edge)? + capacitance(plan.cell, plan.data, edge)?;
        let at = |timing: &Timing, slew: f64| timing.transition(edge).map(|table| interpolate(table, slew, load));
        let combinational = at(plan.combinational, plan.data_slew);
        let enable = plan.three_state_enable.and_then(|timing| at(timing, plan.enable_slew));
        let disable = plan.three_state_disable.and_then(|timing| at(timing, plan.enable_slew));

        // a disable arc counts with the 0 that it must give, so that any other transition there
        // shows as a miss instead of raising the expectation with it
        let item = |arcs: Arcs, expected: Option<f64>| Item {
            library: library.to_string(),
            cell: plan.cell.name.clone(),
            data_pin: plan.data.name.clone(),
            enable_pin: plan.enable.name.clone(),
            arcs,
            edge,
            data_slew: plan.data_slew,
            enable_slew: plan.enable_slew,
            load,
            combinational,
            enable,
            disable,
            expected,
            found: None,
        };
        timed.push(item(Arcs::Timed, greatest(&[combinational, enable, disable.map(|_| 0.0)])));
        disabled.push(item(Arcs::Disabled, combinational));
    }
    timed.extend(disabled);
    Ok(timed)
}

// OpenSTA run

fn netlist(plan: &Plan) -> String {
    let (cell, data, enable) = (&plan.cell.name, &plan.data.name, &plan.enable.name);
    format!(
        "module {MODULE} (a, en, en2, y);\n  input a, en, en2;\n  output y;\n  wire z;\n\n  \
         {cell} u1 (.{data}(a), .{enable}(en), .Z(z));\n  \
         {cell} u2 (.{data}(z), .{enable}(en2), .Z(y));\nendmodule\n"
    )
}

fn script(plan: &Plan, liberty: &Path, verilog: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "set_cmd_units -time ns -capacitance pF");
    let _ = writeln!(text, "read_liberty {{{}}}", liberty.display());
    let _ = writeln!(text, "read_verilog {verilog}");
    let _ = writeln!(text, "link_design {MODULE}");
    let _ = writeln!(text, "set_input_transition {:.6} [get_ports a]", plan.data_slew / NS);
    let _ = writeln!(text, "set_input_transition {:.6} [get_ports en]", plan.enable_slew / NS);
    let _ = writeln!(text, "set z [get_pins u1/Z]\n");
    for arcs in [Arcs::Timed, Arcs::Disabled] {
        if arcs == Arcs::Disabled {
            let _ = writeln!(text, "set_disable_timing -from {} -to Z [get_cells u1]", plan.enable.name);
        }
        for edge in [Edge::Rise, Edge::Fall] {
            let _ = writeln!(text, "puts \"{TAG} {} {edge} [get_property $z slew_max_{edge}]\"", arcs.name());
        }
    }
    text
}

/// The slews at u1/Z that the script printed.
#[derive(Debug, Clone, Default, PartialEq)]
struct Found {
    slews: Vec<(Arcs, Edge, Option<f64>)>,
}

impl Found {
    fn get(&self, arcs: Arcs, edge: Edge) -> Option<f64> {
        self.slews.iter().find(|(a, e, _)| *a == arcs && *e == edge).and_then(|(_, _, slew)| *slew)
    }
}

/// Reads sta's output, which must hold exactly the four tagged lines and nothing else but blank lines.
fn parse(output: &str, log: &Path) -> Result<Found, String> {
    let mut found = Found::default();
    for (number, line) in output.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let at = || format!("{}:{}", log.display(), number + 1);
        let fields: Vec<&str> = line.split_whitespace().collect();
        let [TAG, arcs, edge, value] = fields.as_slice() else {
            return Err(format!("{}: unparsed sta output `{}`", at(), line.trim()));
        };
        let arcs = match *arcs {
            "timed" => Arcs::Timed,
            "disabled" => Arcs::Disabled,
            _ => return Err(format!("{}: unparsed sta output `{}`", at(), line.trim())),
        };
        let edge = match *edge {
            "rise" => Edge::Rise,
            "fall" => Edge::Fall,
            _ => return Err(format!("{}: unparsed sta output `{}`", at(), line.trim())),
        };
        let slew = match *value {
            "-INF" => None,
            text => match text.parse::<f64>() {
                Ok(ns) if ns.is_finite() && ns >= 0.0 => Some(ns * NS),
                _ => return Err(format!("{}: `{}` is no slew", at(), text)),
            },
        };
        if found.slews.iter().any(|(a, e, _)| *a == arcs && *e == edge) {
            return Err(format!("{}: the {} {} slew is printed again", at(), arcs.name(), edge));
        }
        found.slews.push((arcs, edge, slew));
    }
    for arcs in [Arcs::Timed, Arcs::Disabled] {
        for edge in [Edge::Rise, Edge::Fall] {
            if !found.slews.iter().any(|(a, e, _)| *a == arcs && *e == edge) {
                return Err(format!("{}: sta printed no {} {} slew", log.display(), arcs.name(), edge));
            }
        }
    }
    Ok(found)
}

/// Writes the netlist and script of a cell into the run folder, runs sta there and reads its slews.
fn run(plan: &Plan, liberty: &Path, folder: &Path) -> Result<Found, String> {
    let name = &plan.cell.name;
    let verilog = format!("{name}.v");
    let tcl = format!("{name}.tcl");
    let log = folder.join(format!("{name}.log"));
    for (file, text) in [(&verilog, netlist(plan)), (&tcl, script(plan, liberty, &verilog))] {
        let path = folder.join(file);
        fs::write(&path, text).map_err(|error| format!("{}: {}", path.display(), error))?;
    }

    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&tcl)
        .current_dir(folder)
        .stdin(Stdio::null())
        .output()
        .map_err(|error| format!("{}: cannot start sta: {}", folder.join(&tcl).display(), error))?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    fs::write(&log, format!("{stdout}{stderr}")).map_err(|error| format!("{}: {}", log.display(), error))?;
    if !output.status.success() {
        return Err(format!(
            "{}: sta exited with {}; see {}",
            folder.join(&tcl).display(),
            output.status,
            log.display()
        ));
    }
    if !stderr.trim().is_empty() {
        return Err(format!("{}: sta wrote to stderr; see {}", folder.join(&tcl).display(), log.display()));
    }
    parse(&stdout, &log)
}

// report

pub fn csv(items: &[Item]) -> String {
    let number = |value: Option<f64>, unit: f64, digits: usize| {
        value.map_or_else(String::new, |value| format!("{:.*}", digits, value / unit))
    };
    let mut text = format!("{CSV_HEADER}\n");
    for item in items {
        let _ = writeln!(
            text,
            "{},{},{},{},{:.6},{:.6},{:.8},{},{},{},{},{},{},{}",
            item.library,
            item.cell,
            item.arcs.name(),
            item.edge,
            item.data_slew / NS,
            item.enable_slew / NS,
            item.load / PF,
            number(item.combinational, NS, 6),
            number(item.enable, NS, 6),
            number(item.disable, NS, 6),
            item.expected.map_or_else(|| "none".to_string(), |value| format!("{:.6}", value / NS)),
            item.found.map_or_else(|| "none".to_string(), |value| format!("{:.6}", value / NS)),
            if item.passes() { "pass" } else { "fail" },
            item.note()
        );
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = include_str!("../../tests/cases/liberty/sample.lib");

    fn sample() -> Library {
        reader::parse(SAMPLE, Path::new("sample.lib")).unwrap_or_else(|error| panic!("{error}"))
    }

    fn table(index_1: &[f64]) -> Table {
        Table {
            index_1: index_1.to_vec(),
            index_2: vec![1.0 * PF, 2.0 * PF],
            values: index_1.iter().map(|_| vec![0.1 * NS, 0.2 * NS]).collect(),
        }
    }

    // tolerance

    #[test]
    fn tolerance_just_inside_and_just_past() {
        // 0.1 % of 1 ns is 1 ps
        for sign in [1.0, -1.0] {
            assert!(within(1.0 * NS + sign * 0.99e-12, 1.0 * NS));
            assert!(!within(1.0 * NS + sign * 1.01e-12, 1.0 * NS));
        }

        // 0.1 ps below 100 ps
        for sign in [1.0, -1.0] {
            assert!(within(20e-12 + sign * 0.099e-12, 20e-12));
            assert!(!within(20e-12 + sign * 0.101e-12, 20e-12));
        }
        assert!(within(0.0, 0.0));
        assert!(!within(f64::NAN, 1.0 * NS));
        assert!(!within(1.0 * NS, f64::NAN));
    }

    #[test]
    fn missing_slew_matches_only_a_missing_slew() {
        let mut item = expectations(&plan(&sample().cells[0]).unwrap().unwrap(), "sample.lib").unwrap().remove(0);
        item.expected = None;
        item.found = None;
        assert!(item.passes());
        item.found = Some(0.0);
        assert!(!item.passes());
        item.expected = Some(0.0);
        assert!(item.passes());
        item.found = None;
        assert!(!item.passes());
    }

    // greatest pick

    #[test]
    fn greatest_takes_the_larger_in_either_order() {
        assert_eq!(greatest(&[Some(0.3), Some(1.3)]), Some(1.3));
        assert_eq!(greatest(&[Some(1.3), Some(0.3)]), Some(1.3));
        assert_eq!(greatest(&[Some(0.3), Some(1.3), Some(0.0)]), Some(1.3));
        assert_eq!(greatest(&[Some(0.0), Some(1.3), Some(0.3)]), Some(1.3));
        assert_eq!(greatest(&[None, Some(0.3)]), Some(0.3));
        assert_eq!(greatest(&[Some(0.3), None]), Some(0.3));
        assert_eq!(greatest(&[None, None]), None);
        assert_eq!(greatest(&[]), None);
        assert!(greatest(&[Some(0.3), Some(f64::NAN)]).unwrap().is_nan());
        assert!(greatest(&[Some(f64::NAN), Some(0.3)]).unwrap().is_nan());
    }

    // expectations

    #[test]
    fn sample_expectations_take_the_larger_arc_at_the_edge_load() {
        let library = sample();
        let plan = plan(&library.cells[0]).unwrap().unwrap();
        assert_eq!((plan.data.name.as_str(), plan.enable.name.as_str()), ("A", "TE_B"));
        let items = expectations(&plan, "sample.lib").unwrap();
        assert_eq!(items.len(), 4);

        // Z and A, each at the capacitance of the edge
        assert!((items[0].load - 0.006 * PF).abs() < 1e-21, "{}", items[0].load);
        assert!((items[1].load - 0.008 * PF).abs() < 1e-21, "{}", items[1].load);

        for item in &items {
            let combinational = item.combinational.unwrap();
            let enable = item.enable.unwrap();
            assert!(enable > combinational);
            assert_eq!(item.disable, Some(0.0));
            match item.arcs {
                Arcs::Timed => assert_eq!(item.expected, Some(enable)),
                Arcs::Disabled => assert_eq!(item.expected, Some(combinational)),
            }
        }
    }

    #[test]
    fn missing_arc_edges_leave_only_the_arcs_present() {
        let mut library = sample();
        let z = library.cells[0].pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        z.timing[0].fall_transition = None;
        z.timing[0].cell_fall = None;
        z.timing[1].rise_transition = None;
        z.timing[1].cell_rise = None;
        let items = expectations(&plan(&library.cells[0]).unwrap().unwrap(), "sample.lib").unwrap();
        let of = |arcs: Arcs, edge: Edge| items.iter().find(|item| item.arcs == arcs && item.edge == edge).unwrap();

        assert_eq!(of(Arcs::Timed, Edge::Rise).expected, of(Arcs::Timed, Edge::Rise).combinational);
        assert_eq!(of(Arcs::Timed, Edge::Rise).note(), "no three_state_enable arc");
        assert_eq!(of(Arcs::Timed, Edge::Fall).expected, of(Arcs::Timed, Edge::Fall).enable);
        assert_eq!(of(Arcs::Timed, Edge::Fall).note(), "no combinational arc");
        assert_eq!(of(Arcs::Disabled, Edge::Fall).expected, None);
        assert!(of(Arcs::Disabled, Edge::Rise).expected.is_some());
    }

    #[test]
    fn disable_transition_never_raises_the_expectation() {
        let mut library = sample();
        let z = library.cells[0].pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        z.timing[2].rise_transition = Some(Table::scalar(5.0 * NS));
        let items = expectations(&plan(&library.cells[0]).unwrap().unwrap(), "sample.lib").unwrap();
        let mut item = items[0].clone();
        assert_eq!((item.arcs, item.edge, item.disable), (Arcs::Timed, Edge::Rise, Some(5.0 * NS)));
        assert_eq!(item.expected, item.enable);

        item.found = Some(5.0 * NS);
        assert!(!item.passes());
        assert!(item.problem().contains("OpenSTA gave 5.000000 ns, expected 1.3"), "{}", item.problem());
        assert!(
            item.problem().ends_with("; the three_state_disable rise_transition is 5.000000 ns"),
            "{}",
            item.problem()
        );
    }

    // slews

    #[test]
    fn slews_lie_inside_index_1_and_off_its_points() {
        let wide = table(&[0.01 * NS, 0.1 * NS, 1.0 * NS]);
        let narrow = table(&[0.05 * NS, 0.5 * NS]);
        let slew = slew_inside(&[&wide, &narrow], &DATA_FRACTIONS, None).unwrap();
        assert!((slew - (0.05 + 0.31 * 0.45) * NS).abs() < 1e-18, "{slew}");

        // the first fraction lands on a point of the grid, so the next is taken
        let on_point = table(&[0.0, 0.155 * NS, 0.5 * NS]);
        let taken = slew_inside(&[&on_point], &[0.31, 0.37], None).unwrap();
        assert!((taken - 0.185 * NS).abs() < 1e-18, "{taken}");

        // never the slew of the other port
        let other = slew_inside(&[&wide], &[0.31, 0.37], Some((0.01 + 0.31 * 0.99) * NS)).unwrap();
        assert!((other - (0.01 + 0.37 * 0.99) * NS).abs() < 1e-18, "{other}");

        assert_eq!(slew_inside(&[], &DATA_FRACTIONS, None), None);
        assert_eq!(slew_inside(&[&Table::scalar(0.0)], &DATA_FRACTIONS, None), None);
        let apart = table(&[0.6 * NS, 0.9 * NS]);
        assert_eq!(slew_inside(&[&narrow, &apart], &DATA_FRACTIONS, None), None);
    }

    #[test]
    fn sample_slews_differ_and_lie_off_the_grid() {
        let library = sample();
        let plan = plan(&library.cells[0]).unwrap().unwrap();
        assert_ne!(plan.data_slew, plan.enable_slew);
        assert!(plan.data_slew > 0.01 * NS && plan.data_slew < 0.1 * NS, "{}", plan.data_slew);
        assert!(plan.enable_slew > 0.1 * NS && plan.enable_slew < 1.0 * NS, "{}", plan.enable_slew);
    }

    // cells

    #[test]
    fn cell_without_z_fails() {
        let text = SAMPLE.replace("pin (\"Z\")", "pin (\"Y\")");
        let library = reader::parse(&text, Path::new("no_z.lib")).unwrap();
        assert_eq!(plan(&library.cells[0]).err().unwrap(), "cell sky130_fd_sc_hd__einvn_4 has no pin Z");
    }

    #[test]
    fn cell_without_an_enable_group_is_held_to_the_combinational_arc() {
        let mut library = sample();
        let z = library.cells[0].pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        z.timing.retain(|timing| timing.timing_type.as_deref() != Some("three_state_enable"));
        let plan = plan(&library.cells[0]).unwrap().unwrap();
        assert_eq!(plan.enable.name, "TE_B");
        for item in expectations(&plan, "sample.lib").unwrap() {
            assert_eq!((item.enable, item.disable), (None, Some(0.0)));
            assert_eq!(item.expected, item.combinational);
        }

        let z = library.cells[0].pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        z.timing.retain(|timing| timing.timing_type.is_none());
        assert!(super::plan(&library.cells[0]).unwrap().is_none());
    }

    #[test]
    fn cell_without_a_combinational_group_is_not_tested() {
        let mut library = sample();
        let z = library.cells[0].pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        z.timing.retain(|timing| timing.timing_type.is_some());
        assert!(plan(&library.cells[0]).unwrap().is_none());
    }

    #[test]
    fn capacitance_falls_back_to_the_pin_value() {
        let mut library = sample();
        let cell = &mut library.cells[0];
        let a = cell.pins.iter_mut().find(|pin| pin.name == "A").unwrap();
        a.rise_capacitance = None;
        let cell = &library.cells[0];
        let a = cell.pin("A").unwrap();
        assert_eq!(capacitance(cell, a, Edge::Rise), Ok(0.0015 * PF));
        assert_eq!(capacitance(cell, a, Edge::Fall), Ok(0.002 * PF));
    }

    // sta output

    fn printed(lines: &[&str]) -> Result<Found, String> {
        parse(&(lines.join("\n") + "\n"), Path::new("run/cell.log"))
    }

    const GOOD: [&str; 4] = [
        "zd_slew timed rise 1.313889",
        "zd_slew timed fall 1.414000",
        "zd_slew disabled rise 0.303556",
        "zd_slew disabled fall -INF",
    ];

    #[test]
    fn four_slews_read() {
        let found = printed(&GOOD).unwrap();
        assert_eq!(found.get(Arcs::Timed, Edge::Rise), Some(1.313889 * NS));
        assert_eq!(found.get(Arcs::Disabled, Edge::Rise), Some(0.303556 * NS));
        assert_eq!(found.get(Arcs::Disabled, Edge::Fall), None);
    }

    #[test]
    fn garbled_sta_output_fails() {
        let with = |extra: &str| {
            let mut lines = GOOD.to_vec();
            lines.insert(2, extra);
            printed(&lines).unwrap_err()
        };
        assert_eq!(
            with("Warning: sample.lib line 154, rise_transition"),
            "run/cell.log:3: unparsed sta output `Warning: sample.lib line 154, rise_transition`"
        );
        assert!(with("zd_slew timed rise 1.3").contains("printed again"));
        assert!(with("zd_slew enabled rise 1.3").contains("unparsed"));
        assert!(with("zd_slew timed rise 1.3 ns").contains("unparsed"));
        assert!(printed(&["zd_slew timed rise 1.3x", GOOD[1], GOOD[2], GOOD[3]])
            .unwrap_err()
            .contains("`1.3x` is no slew"));
        assert!(printed(&["zd_slew timed rise INF", GOOD[1], GOOD[2], GOOD[3]])
            .unwrap_err()
            .contains("`INF` is no slew"));
        assert_eq!(printed(&GOOD[..3]).unwrap_err(), "run/cell.log: sta printed no disabled fall slew");
        assert!(printed(&[]).is_err());
    }
}
