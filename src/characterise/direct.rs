use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::characterise::refine::{interpolate, within, LIMIT_ABS, LIMIT_PCT};
use crate::common::GATE_OUTPUT;
use crate::common::{ArcKind, Corner, Edge, KitHeader, Level, Sense, Table};
use crate::function::Sensitised;
use crate::liberty::header;
use crate::liberty::reader::{self, arc_kind, reading, Library, Reading};
use crate::liberty::writer;
use crate::netlist;
use crate::netlist::Subcircuit;
use crate::simulate::bench::{self, Driver, GateSide, Kind, Levels, Outcome, Point};
use crate::simulate::deck::SHIPPED;
use crate::simulate::job::{self, Job, Ran, Setup, Timer};
use crate::simulate::kinds::disable;
use crate::simulate::kinds::resistance::{self, sizing_resistance};
use crate::simulate::pool::{self, Pool};
use crate::spec::Spec;

const SEED: u64 = 0x2d1f_7a3c_0b11_5eed;

// point choice

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    Grid,
    HeldOut,
}

impl Role {
    pub fn name(self) -> &'static str {
        match self {
            Role::Grid => "grid",
            Role::HeldOut => "held-out",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spot {
    /// s
    pub transition: f64,
    /// load index (F)
    pub load: f64,
    pub role: Role,
}

/// Linear congruential generator with a fixed seed, so that every run checks the same points.
#[derive(Debug, Clone)]
pub struct Generator {
    state: u64,
}

impl Default for Generator {
    fn default() -> Generator {
        Generator { state: SEED }
    }
}

impl Generator {
    pub fn below(&mut self, count: usize) -> usize {
        self.state = self.state.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        ((self.state >> 33) % count as u64) as usize
    }
}

/// Three grid points (first row last column, middle row middle column, last row first column) and
/// three held-out points one or two thirds inside an interval of both axes. The refiner probes only
/// binary fractions of intervals, so a third never lands on a point that shaped the table.
pub fn spots(table: &Table, generator: &mut Generator) -> Result<Vec<Spot>, String> {
    table.check()?;
    let rows = table.index_1.len();
    let columns = table.index_2.len();
    let mut chosen = vec![
        Spot { transition: table.index_1[0], load: table.index_2[columns - 1], role: Role::Grid },
        Spot { transition: table.index_1[(rows - 1) / 2], load: table.index_2[(columns - 1) / 2], role: Role::Grid },
        Spot { transition: table.index_1[rows - 1], load: table.index_2[0], role: Role::Grid },
    ];

    let mut candidates = Vec::new();
    for row in 0..rows - 1 {
        for row_third in 1..=2 {
            for column in 0..columns - 1 {
                for column_third in 1..=2 {
                    candidates.push((row, row_third, column, column_third));
                }
            }
        }
    }
    let third = |index: &[f64], interval: usize, step: usize| {
        index[interval] + (index[interval + 1] - index[interval]) * step as f64 / 3.0
    };
    for _ in 0..3 {
        let (row, row_third, column, column_third) = candidates.swap_remove(generator.below(candidates.len()));
        chosen.push(Spot {
            transition: third(&table.index_1, row, row_third),
            load: third(&table.index_2, column, column_third),
            role: Role::HeldOut,
        });
    }
    Ok(chosen)
}

// comparison

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Quantity {
    Delay,
    Transition,
}

impl Quantity {
    pub fn name(self) -> &'static str {
        match self {
            Quantity::Delay => "delay",
            Quantity::Transition => "transition",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub cell: String,
    pub related: String,
    pub kind: ArcKind,
    pub edge: Edge,
    pub spot: Spot,
    pub quantity: Quantity,
    /// s
    pub table: f64,
    /// s
    pub measured: f64,
}

impl Comparison {
    pub fn passes(&self) -> bool {
        within(self.table, self.measured)
    }
}

/// The library's operating conditions must name a corner of the spec and agree with its supply and temperature.
pub fn corner_of<'a>(library: &Library, corners: &'a [Corner]) -> Result<&'a Corner, String> {
    let conditions = library.conditions()?;
    let corner = corners.iter().find(|corner| corner.name == conditions.name).ok_or_else(|| {
        format!(
            "library {} is for operating conditions {}, which is no corner of the spec",
            library.name, conditions.name
        )
    })?;
    let agrees = |a: f64, b: f64| (a - b).abs() <= 1e-6 * a.abs().max(b.abs()).max(1.0);
    if !agrees(corner.vdd, conditions.voltage) {
        return Err(format!(
            "corner {}: the spec gives vdd {} V, library {} gives {} V",
            corner.name, corner.vdd, library.name, conditions.voltage
        ));
    }
    if !agrees(corner.temp, conditions.temperature) {
        return Err(format!(
            "corner {}: the spec gives {} C, library {} gives {} C",
            corner.name, corner.temp, library.name, conditions.temperature
        ));
    }
    Ok(corner)
}

/// The kit header with the thresholds, derate and units that the library was written with.
pub fn library_header(library: &Library, kit: &KitHeader) -> Result<KitHeader, String> {
    let t = &library.thresholds;
    let percent = |value: Option<f64>, name: &str| match value {
        Some(value) if value > 0.0 && value < 100.0 => Ok(value),
        Some(value) => Err(format!("library {} {} is {}, outside 0 to 100", library.name, name, value)),
        None => Err(format!("library {} gives no {}", library.name, name)),
    };
    let header = KitHeader {
        input_threshold_pct_rise: percent(t.input_threshold_pct_rise, "input_threshold_pct_rise")?,
        input_threshold_pct_fall: percent(t.input_threshold_pct_fall, "input_threshold_pct_fall")?,
        output_threshold_pct_rise: percent(t.output_threshold_pct_rise, "output_threshold_pct_rise")?,
        output_threshold_pct_fall: percent(t.output_threshold_pct_fall, "output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: percent(t.slew_lower_threshold_pct_rise, "slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: percent(t.slew_lower_threshold_pct_fall, "slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: percent(t.slew_upper_threshold_pct_rise, "slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: percent(t.slew_upper_threshold_pct_fall, "slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: match t.slew_derate_from_library {
            Some(value) if value > 0.0 && value <= 1.0 => value,
            Some(value) => return Err(format!("library {} slew_derate_from_library is {}", library.name, value)),
            None => return Err(format!("library {} gives no slew_derate_from_library", library.name)),
        },
        time_unit: library.time_unit.clone(),
        capacitive_load_unit: library.capacitive_load_unit.clone(),
        ..kit.clone()
    };
    if header.slew_lower_threshold_pct_rise >= header.slew_upper_threshold_pct_rise
        || header.slew_lower_threshold_pct_fall >= header.slew_upper_threshold_pct_fall
    {
        return Err(format!("library {} has slew thresholds whose lower one is not below the upper one", library.name));
    }
    Ok(header)
}

/// One point of a cell's run and the tables it is compared against.
struct Planned {
    related: String,
    kind: ArcKind,
    spot: Spot,
    point: Point,
    delay: Table,
    /// none for a disable arc, whose transition is scalar 0
    transition: Option<Table>,
}

/// The bench of a plan: a driver's, whose pins the library's reading gives, or one input's of a
/// gate, made as it is planned.
#[derive(Debug, Clone)]
enum PlanBench {
    Driver(Reading),
    Gate(Driver),
}

/// The points of one bench.
struct CellPlan {
    name: String,
    bench: PlanBench,
    planned: Vec<Planned>,
    resistance: BTreeMap<(ArcKind, Edge), f64>,
}

/// On-resistance (ohm) of an output edge of each bench, by bench name (the cell, or CELL/PIN for a
/// gate's input), where the caller measured it; the check otherwise takes it from the transition table.
pub type Measured = BTreeMap<(String, Edge), f64>;

/// The bench of one input of a gate, with its other input at the level that the function gives.
pub fn gate_bench(name: &str, input: &Sensitised, subcircuit: Subcircuit) -> Result<Driver, String> {
    let (enable, enable_level) = match input.side.as_slice() {
        [] => (String::new(), Level::Low),
        [(pin, level)] => (pin.clone(), *level),
        _ => return Err(format!("{}: input {} has more than one side input", name, input.pin)),
    };
    Ok(Driver {
        name: name.to_string(),
        input: input.pin.clone(),
        enable,
        enable_level,
        inverting: input.inverting,
        subcircuit,
        gate: Some(GateSide { forced: input.forced }),
    })
}

fn plan_cell(
    cell: &reader::Cell,
    header: &KitHeader,
    measured: &Measured,
    ratio: f64,
    generator: &mut Generator,
    errors: &mut Vec<String>,
) -> Result<CellPlan, String> {
    let reading = reading(cell)?;
    let z = cell.pin("Z").ok_or_else(|| format!("cell {} has no pin Z", cell.name))?;
    let mut plan = CellPlan {
        name: cell.name.clone(),
        bench: PlanBench::Driver(reading.clone()),
        planned: Vec::new(),
        resistance: BTreeMap::new(),
    };
    let mut kinds = BTreeMap::new();
    for timing in &z.timing {
        let group = format!("cell {} timing group from {} (line {})", cell.name, timing.related_pin, timing.line);
        match plan_group(&mut plan, &reading, timing, header, measured, ratio, generator, &mut kinds) {
            Ok(()) => {}
            Err(message) => errors.push(format!("{}: {}", group, message)),
        }
    }
    if z.timing.is_empty() {
        errors.push(format!("cell {} has no timing group on Z", cell.name));
    }
    Ok(plan)
}

/// One plan per timing group on a gate's Y, each run on the bench of its related pin, whose side
/// input and sense the library's function gives.
fn plan_gate(
    cell: &reader::Cell,
    spec: &Spec,
    header: &KitHeader,
    measured: &Measured,
    generator: &mut Generator,
    errors: &mut Vec<String>,
) -> Result<Vec<CellPlan>, String> {
    let reading = reader::gate_reading(cell)?;
    let gate = spec.gate(&cell.name).ok_or_else(|| format!("cell {} is no gate of the spec", cell.name))?;
    let subcircuit = netlist::read_subcircuit(&gate.netlist, &cell.name)?;
    let y = cell.pin(GATE_OUTPUT).ok_or_else(|| format!("cell {} has no pin {}", cell.name, GATE_OUTPUT))?;
    if y.timing.is_empty() {
        errors.push(format!("cell {} has no timing group on {}", cell.name, GATE_OUTPUT));
    }
    let mut plans: Vec<CellPlan> = Vec::new();
    for timing in &y.timing {
        let group = format!("cell {} timing group from {} (line {})", cell.name, timing.related_pin, timing.line);
        let planned = (|| -> Result<CellPlan, String> {
            let kind = arc_kind(timing.timing_type.as_deref())?;
            if kind != ArcKind::Combinational {
                return Err(format!("a gate's output has a {} group", kind.name()));
            }
            let input = reading.input(&timing.related_pin).ok_or_else(|| {
                format!("related_pin {} is no input of Y's function {}", timing.related_pin, reading.function)
            })?;
            if plans.iter().any(|plan| matches!(&plan.bench, PlanBench::Gate(bench) if bench.input == input.pin)) {
                return Err(format!("a second group from {}", input.pin));
            }
            let sense = if input.inverting { Sense::NegativeUnate } else { Sense::PositiveUnate };
            if let Some(given) = &timing.timing_sense {
                if given != sense.name() {
                    return Err(format!(
                        "timing_sense {} disagrees with Y's function, which gives {}",
                        given,
                        sense.name()
                    ));
                }
            }
            let driver = gate_bench(&cell.name, input, subcircuit.clone())?;
            let bench = driver.bench_name();
            let mut plan = CellPlan {
                name: cell.name.clone(),
                bench: PlanBench::Gate(driver),
                planned: Vec::new(),
                resistance: BTreeMap::new(),
            };
            for (edge, delay, transition) in edges_of(timing)? {
                if transition.is_scalar() {
                    return Err(format!("{}_transition of a combinational arc must be a table", edge));
                }
                let resistance = match measured.get(&(bench.clone(), edge)) {
                    Some(&resistance) => resistance,
                    None => sizing_resistance(transition, edge, header)?,
                };
                for spot in spots(delay, generator)? {
                    // Y has no capacitance of its own, so the index is the applied load
                    let point = Point {
                        kind: Kind::Arc(kind),
                        edge,
                        transition: spot.transition,
                        load: spot.load,
                        applied: spot.load,
                        pull: 0.0,
                    };
                    plan.planned.push(Planned {
                        related: input.pin.clone(),
                        kind,
                        spot,
                        point,
                        delay: delay.clone(),
                        transition: Some(transition.clone()),
                    });
                }
                plan.resistance.insert((kind, edge), resistance);
            }
            Ok(plan)
        })();
        match planned {
            Ok(plan) => plans.push(plan),
            Err(message) => errors.push(format!("{}: {}", group, message)),
        }
    }
    Ok(plans)
}

/// Each edge of a group with its delay and transition tables. An edge left out by the refinement
/// has neither table, and one table alone is an error.
fn edges_of(timing: &reader::Timing) -> Result<Vec<(Edge, &Table, &Table)>, String> {
    let mut edges = Vec::new();
    for (edge, delay, transition) in [
        (Edge::Rise, &timing.cell_rise, &timing.rise_transition),
        (Edge::Fall, &timing.cell_fall, &timing.fall_transition),
    ] {
        match (delay, transition) {
            (Some(delay), Some(transition)) => edges.push((edge, delay, transition)),
            (None, None) => {}
            _ => return Err(format!("both cell_{0} and {0}_transition are needed", edge)),
        }
    }
    Ok(edges)
}

#[allow(clippy::too_many_arguments)]
fn plan_group(
    plan: &mut CellPlan,
    reading: &Reading,
    timing: &reader::Timing,
    header: &KitHeader,
    measured: &Measured,
    ratio: f64,
    generator: &mut Generator,
    kinds: &mut BTreeMap<ArcKind, usize>,
) -> Result<(), String> {
    let kind = arc_kind(timing.timing_type.as_deref())?;
    if let Some(first) = kinds.insert(kind, timing.line) {
        return Err(format!("a second {} group, the first is on line {}", kind.name(), first));
    }
    let related = reading.related(kind).to_string();
    if timing.related_pin != related {
        return Err(format!(
            "related_pin {} is not {}, which Z's function and three_state make the {} pin",
            timing.related_pin,
            related,
            kind.name()
        ));
    }
    let sense = reading.sense(kind);
    if let Some(given) = &timing.timing_sense {
        if given != sense.name() {
            return Err(format!(
                "timing_sense {} disagrees with Z's function and three_state, which give {}",
                given,
                sense.name()
            ));
        }
    }

    let mut planned = Vec::new();
    for (edge, delay, transition) in edges_of(timing)? {
        let disabling = kind == ArcKind::ThreeStateDisable;
        if disabling != transition.is_scalar() || (disabling && transition.values[0][0] != 0.0) {
            return Err(format!(
                "{}_transition of a {} arc must be {}",
                edge,
                kind.name(),
                if disabling { "scalar 0" } else { "a table" }
            ));
        }
        let (resistance, pull) = if disabling {
            // the pull follows the on-resistance that holds Z, which no Liberty table gives
            let holding = disable::holding(edge);
            let resistance = *measured
                .get(&(plan.name.clone(), holding))
                .ok_or_else(|| format!("no measured {} on-resistance for the {} disable pull", holding, edge))?;
            (resistance, disable::pull(resistance, ratio))
        } else {
            let resistance = match measured.get(&(plan.name.clone(), edge)) {
                Some(&resistance) => resistance,
                None => sizing_resistance(transition, edge, header)?,
            };
            (resistance, 0.0)
        };
        for spot in spots(delay, generator)? {
            let applied = spot.load - reading.z(edge);
            if applied < 0.0 {
                return Err(format!("load index {} F lies below Z's own {} capacitance", spot.load, edge));
            }
            let point =
                Point { kind: Kind::Arc(kind), edge, transition: spot.transition, load: spot.load, applied, pull };
            planned.push(Planned {
                related: related.clone(),
                kind,
                spot,
                point,
                delay: delay.clone(),
                transition: (!disabling).then(|| transition.clone()),
            });
        }
        plan.resistance.insert((kind, edge), resistance);
    }
    plan.planned.extend(planned);
    Ok(())
}

/// The spec's netlist of a cell, with the polarity that its Liberty gives.
pub fn library_driver(name: &str, reading: &Reading, spec: &Spec) -> Result<Driver, String> {
    let spec_driver = spec.driver(name).ok_or_else(|| format!("cell {} is no driver of the spec", name))?;
    Ok(Driver {
        name: name.to_string(),
        input: reading.input.clone(),
        enable: reading.enable.clone(),
        enable_level: reading.enable_level,
        inverting: reading.inverting,
        subcircuit: netlist::read_subcircuit(&spec_driver.netlist, name)?,
        gate: None,
    })
}

fn run_cell(
    plan: &CellPlan,
    spec: &Spec,
    corner: &Corner,
    levels: &Levels,
    folder: &Path,
    pool: &Pool,
    setup: &Setup,
) -> Result<(Vec<Comparison>, Ran), String> {
    let driver = match &plan.bench {
        PlanBench::Gate(gate) => gate.clone(),
        PlanBench::Driver(reading) => library_driver(&plan.name, reading, spec)?,
    };
    let driver = &driver;
    let points: Vec<Point> = plan.planned.iter().map(|planned| planned.point).collect();
    let resistances = points
        .iter()
        .map(|point| match point.kind {
            Kind::Arc(kind) => plan.resistance[&(kind, point.edge)],
            _ => 0.0,
        })
        .collect();
    let job = Job {
        label: format!("{} {} check", driver.bench_name(), corner.name),
        folder: folder.to_path_buf(),
        setup,
        templates: &SHIPPED,
        corner,
        driver,
        levels,
        points,
        resistances,
        lenient: true,
        finished: None,
    };
    let ran = pool.run(job, pool::Role::Work)?;
    let comparisons = comparisons_of(plan, &ran.outcomes, levels)?;
    Ok((comparisons, ran))
}

/// Each planned point's delay, and transition where the arc has a table, against the library.
fn comparisons_of(plan: &CellPlan, outcomes: &[Outcome], levels: &Levels) -> Result<Vec<Comparison>, String> {
    let derate = levels.header.slew_derate_from_library;
    let mut comparisons = Vec::new();
    for (planned, outcome) in plan.planned.iter().zip(outcomes) {
        // a measure that ngspice could not take (Z never crossed) fails its comparison as NaN
        let value = |name: &str| {
            if outcome.failed.iter().any(|(failed, _)| failed == name) {
                return Ok(f64::NAN);
            }
            outcome.values.get(name).copied().ok_or_else(|| format!("{}: no {} measured", outcome.point.label(), name))
        };
        let mut measured = vec![(Quantity::Delay, value("zd_delay")?, &planned.delay)];
        match &planned.transition {
            Some(table) => measured.push((Quantity::Transition, value("zd_slew")? / derate, table)),
            // a driver that does not hold Z, as under a wrong polarity in the library, fails the point
            None if disable::held(outcome, plan.resistance[&(planned.kind, planned.point.edge)], levels.change)
                .is_err() =>
            {
                measured[0].1 = f64::NAN
            }
            None => {}
        }
        for (quantity, measured, table) in measured {
            comparisons.push(Comparison {
                cell: plan.name.clone(),
                related: planned.related.clone(),
                kind: planned.kind,
                edge: planned.point.edge,
                spot: planned.spot,
                quantity,
                table: interpolate(table, planned.spot.transition, planned.spot.load),
                measured,
            });
        }
    }
    Ok(comparisons)
}

/// Everything a check found, for the report.
#[derive(Debug, Clone, Default)]
pub struct Checked {
    pub library: String,
    pub corner: String,
    pub comparisons: Vec<Comparison>,
    pub errors: Vec<String>,
    /// spec drivers that the library lacks
    pub absent: Vec<String>,
    /// CPU seconds and processes of the runs
    pub cpu: f64,
    pub load_cpu: f64,
    pub jobs: usize,
    /// points that ngspice ran, as against points taken from the cache
    pub simulated: usize,
}

impl Checked {
    pub fn failures(&self) -> usize {
        self.comparisons.iter().filter(|comparison| !comparison.passes()).count()
    }
}

/// Compares every timing group of the library's spec drivers against direct ngspice runs, writes the
/// Markdown report and fails if any point fails or anything could not be checked.
pub fn check_arcs(
    library_path: &Path,
    spec: &Spec,
    build: &Path,
    report_path: &Path,
    pool: &Pool,
    setup: &Setup,
) -> Result<String, String> {
    let checked = compare(library_path, spec, build, pool, setup)?;
    let text = report(library_path, &spec.file, &checked);
    if let Some(parent) = report_path.parent() {
        fs::create_dir_all(parent).map_err(|error| format!("{}: {}", parent.display(), error))?;
    }
    fs::write(report_path, text).map_err(|error| format!("{}: {}", report_path.display(), error))?;

    let failures = checked.failures();
    let summary = format!(
        "{} of {} values pass, report {}",
        checked.comparisons.len() - failures,
        checked.comparisons.len(),
        report_path.display()
    );
    if failures > 0 || !checked.errors.is_empty() {
        let mut lines = checked.errors.clone();
        if failures > 0 {
            lines.push(format!("{} of {} values lie outside the limit", failures, checked.comparisons.len()));
        }
        lines.push(summary);
        return Err(lines.join("\n"));
    }
    Ok(summary)
}

/// The check of the library at `library_path`. A library or kit header that cannot be read fails
/// here, before anything is compared, so that no report claims a check of nothing.
pub fn compare(library_path: &Path, spec: &Spec, build: &Path, pool: &Pool, setup: &Setup) -> Result<Checked, String> {
    let library = reader::read(library_path).map_err(|error| error.to_string())?;
    let kit = header::read(&spec.kit.header).map_err(|error| error.to_string())?;
    let folder = |cell: &str, corner: &str| job::work_root(build).join("check").join(corner).join(cell);
    let measured = match measure_holding(&library, spec, &kit, &folder, pool, setup) {
        Ok(measured) => measured,
        Err(error) => return Ok(Checked { library: library.name.clone(), errors: vec![error], ..Checked::default() }),
    };
    Ok(compare_library(&library, spec, &kit, &measured, &folder, pool, setup))
}

fn has_disable(cell: &reader::Cell) -> bool {
    cell.pin("Z")
        .is_some_and(|z| z.timing.iter().any(|timing| timing.timing_type.as_deref() == Some("three_state_disable")))
}

/// On-resistance of each cell of the spec whose Z has a disable arc, because its pull follows
/// the on-resistance and no Liberty table gives that.
fn measure_holding(
    library: &Library,
    spec: &Spec,
    kit: &KitHeader,
    folder: &(dyn Fn(&str, &str) -> PathBuf + Sync),
    pool: &Pool,
    setup: &Setup,
) -> Result<Measured, String> {
    let corner = corner_of(library, &spec.corners)?;
    let header = library_header(library, kit)?;
    let levels = Levels::new(corner, &header);
    let mut measured = Measured::new();
    for cell in library.cells.iter().filter(|cell| spec.driver(&cell.name).is_some()) {
        if !has_disable(cell) {
            continue;
        }
        let driver = library_driver(&cell.name, &reading(cell)?, spec)?;
        let points = bench::resistance_points();
        let job = Job {
            label: format!("{} {} on-resistance", cell.name, corner.name),
            folder: folder(&cell.name, &corner.name).join("resistance"),
            setup,
            templates: &SHIPPED,
            corner,
            driver: &driver,
            levels: &levels,
            resistances: vec![0.0; points.len()],
            points,
            lenient: false,
            finished: None,
        };
        let ran = pool.run(job, pool::Role::Setup)?;
        let pair = resistance::resistance_pair(&driver, &ran.outcomes)
            .map_err(|error| format!("cell {}: {}", cell.name, error))?;
        measured.insert((cell.name.clone(), Edge::Rise), pair.rise);
        measured.insert((cell.name.clone(), Edge::Fall), pair.fall);
    }
    Ok(measured)
}

/// The check of a library read already; `folder` gives the run folder of a cell at a corner.
pub fn compare_library(
    library: &Library,
    spec: &Spec,
    kit: &KitHeader,
    measured: &Measured,
    folder: &(dyn Fn(&str, &str) -> PathBuf + Sync),
    pool: &Pool,
    setup: &Setup,
) -> Checked {
    let mut checked = Checked { library: library.name.clone(), ..Checked::default() };
    let prepared = corner_of(library, &spec.corners).and_then(|corner| Ok((corner, library_header(library, kit)?)));
    let (corner, header) = match prepared {
        Ok(prepared) => prepared,
        Err(message) => {
            checked.errors.push(message);
            return checked;
        }
    };
    checked.corner = corner.name.clone();
    checked.absent = spec
        .drivers
        .iter()
        .map(|driver| &driver.name)
        .chain(spec.gates.iter().map(|gate| &gate.name))
        .filter(|name| library.cell(name).is_none())
        .cloned()
        .collect();

    let of_spec = |name: &str| spec.driver(name).is_some() || spec.gate(name).is_some();
    let cells: Vec<&reader::Cell> = library.cells.iter().filter(|cell| of_spec(&cell.name)).collect();
    if cells.is_empty() {
        checked.errors.push(format!("library {} has no cell of the spec", library.name));
        return checked;
    }

    // the disable bench is the one that the library records, whatever the spec says
    let disabled = cells.iter().any(|cell| has_disable(cell));
    let bench = match (library.disable, disabled) {
        (Some(bench), _) => bench,
        (None, false) => spec.disable,
        (None, true) => {
            checked.errors.push(format!(
                "library {} has three_state_disable arcs but records no {} and {}",
                library.name,
                writer::PULL_RATIO,
                writer::CHANGE_PCT
            ));
            return checked;
        }
    };

    // the points are drawn in library order before any run, so that they never depend on scheduling
    let mut generator = Generator::default();
    let mut plans = Vec::new();
    for cell in cells {
        let planned = match spec.gate(&cell.name) {
            Some(_) => plan_gate(cell, spec, &header, measured, &mut generator, &mut checked.errors),
            None => plan_cell(cell, &header, measured, bench.pull_ratio, &mut generator, &mut checked.errors)
                .map(|plan| vec![plan]),
        };
        match planned {
            Ok(cell_plans) => plans.extend(cell_plans),
            Err(message) => checked.errors.push(message),
        }
    }

    let mut levels = Levels::new(corner, &header);
    levels.change = bench.change_pct / 100.0;
    let results: Vec<Result<(Vec<Comparison>, Ran), String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = plans
            .iter()
            .filter(|plan| !plan.planned.is_empty())
            .map(|plan| {
                let levels = &levels;
                scope.spawn(move || {
                    let timer = Timer::start();
                    let (name, tag) = match &plan.bench {
                        PlanBench::Gate(gate) => (gate.bench_name(), gate.bench_tag()),
                        PlanBench::Driver(_) => (plan.name.clone(), String::new()),
                    };
                    let place = format!("{}{}", plan.name, tag);
                    let result = run_cell(plan, spec, corner, levels, &folder(&place, &corner.name), pool, setup)
                        .map_err(|message| format!("cell {}: {}", name, message));
                    pool.progress(&format!(
                        "{} {} check: {} points, {:.1} s",
                        name,
                        corner.name,
                        plan.planned.len(),
                        timer.seconds()
                    ));
                    result
                })
            })
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().unwrap_or_else(|_| Err("a check thread panicked".to_string())))
            .collect()
    });
    for result in results {
        match result {
            Ok((comparisons, ran)) => {
                checked.comparisons.extend(comparisons);
                checked.cpu += ran.cpu;
                checked.load_cpu += ran.load_cpu;
                checked.jobs += ran.processes;
                checked.simulated += ran.simulated;
            }
            Err(message) => checked.errors.push(message),
        }
    }
    checked
}

pub fn report(library_path: &Path, spec_path: &Path, checked: &Checked) -> String {
    let mut text = String::new();
    let name = if checked.library.is_empty() { library_path.display().to_string() } else { checked.library.clone() };
    let _ = writeln!(text, "# Arc check of {}\n", name);
    let _ = writeln!(
        text,
        "The tables of `{}` were compared with direct ngspice runs of the drivers of `{}` at corner {}. \
         A value passes when it lies within {} % of ngspice or within {} ps, whichever is larger. \
         Grid points sit on table entries and held-out points lie one or two thirds inside an interval of both axes. \
         Measured transitions are divided by the slew derate of the library before they are compared.\n",
        library_path.display(),
        spec_path.display(),
        if checked.corner.is_empty() { "(none)" } else { &checked.corner },
        LIMIT_PCT,
        LIMIT_ABS * 1e12
    );

    if !checked.comparisons.is_empty() {
        text.push_str("| cell | arc | edge | transition (ps) | load (fF) | role | quantity | table (ps) | ngspice (ps) | error (%) | error (ps) | result |\n");
        text.push_str("| --- | --- | --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: | --- |\n");
        for comparison in &checked.comparisons {
            let error = comparison.table - comparison.measured;
            let _ = writeln!(
                text,
                "| {} | {}-Z {} | {} | {:.2} | {:.3} | {} | {} | {:.3} | {:.3} | {:.2} | {:.3} | {} |",
                comparison.cell,
                comparison.related,
                comparison.kind.name(),
                comparison.edge,
                comparison.spot.transition * 1e12,
                comparison.spot.load * 1e15,
                comparison.spot.role.name(),
                comparison.quantity.name(),
                comparison.table * 1e12,
                comparison.measured * 1e12,
                error / comparison.measured.abs() * 100.0,
                error * 1e12,
                if comparison.passes() { "pass" } else { "fail" }
            );
        }
        text.push('\n');
    }
    let failures = checked.failures();
    let _ = writeln!(text, "{} of {} values pass.", checked.comparisons.len() - failures, checked.comparisons.len());

    if !checked.absent.is_empty() {
        let _ =
            writeln!(text, "\nThe library has no cell for these drivers of the spec: {}.", checked.absent.join(", "));
    }
    if !checked.errors.is_empty() {
        text.push_str("\n## Errors\n\nThese could not be checked, so the check fails:\n\n");
        for error in &checked.errors {
            let _ = writeln!(text, "- {}", error.replace('\n', " "));
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn quiet() -> Pool<'static> {
        Pool::new(2, &|_| {}).unwrap()
    }

    fn full(spec: &Spec) -> Setup {
        Setup::full(spec.kit.models.clone(), spec.options.clone())
    }
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    fn small() -> Library {
        reader::read(&case("libread/small.lib")).unwrap()
    }

    fn tiny_text() -> String {
        fs::read_to_string(case("check/tiny.lib")).unwrap()
    }

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs().max(1e-30)
    }

    fn table(index_1: &[f64], index_2: &[f64]) -> Table {
        let values = index_1.iter().map(|x| index_2.iter().map(|y| x + 2.0 * y).collect()).collect();
        Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
    }

    // point choice

    fn fraction(index: &[f64], value: f64) -> Option<f64> {
        let interval = index.windows(2).position(|pair| pair[0] < value && value < pair[1])?;
        Some((value - index[interval]) / (index[interval + 1] - index[interval]))
    }

    fn is_third(fraction: f64) -> bool {
        (fraction - 1.0 / 3.0).abs() < 1e-9 || (fraction - 2.0 / 3.0).abs() < 1e-9
    }

    #[test]
    fn grid_points_are_the_three_fixed_entries() {
        let shape = table(&[1.0, 2.0, 3.0, 4.0, 5.0], &[10.0, 20.0, 30.0]);
        let chosen = spots(&shape, &mut Generator::default()).unwrap();
        let grid: Vec<(f64, f64)> =
            chosen.iter().filter(|spot| spot.role == Role::Grid).map(|spot| (spot.transition, spot.load)).collect();
        assert_eq!(grid, [(1.0, 30.0), (3.0, 20.0), (5.0, 10.0)]);

        // an even count takes the lower middle
        let even = table(&[1.0, 2.0, 3.0, 4.0], &[10.0, 20.0, 30.0, 40.0, 50.0, 60.0]);
        let chosen = spots(&even, &mut Generator::default()).unwrap();
        assert_eq!((chosen[1].transition, chosen[1].load), (2.0, 30.0));
    }

    #[test]
    fn held_out_points_lie_off_the_grid_on_every_axis() {
        let shapes = [
            table(&[1.0, 2.0], &[10.0, 20.0]),
            table(&[1.0, 2.0], &[10.0, 20.0, 40.0, 80.0, 160.0]),
            table(&[1.0, 2.0, 4.0, 8.0, 16.0], &[10.0, 20.0]),
            table(
                &[0.01, 0.04, 0.0675, 0.095, 0.15, 0.2375, 0.325, 0.5, 0.75, 1.0, 1.25, 1.5],
                &[0.3, 0.5, 0.8, 1.1, 2.4, 3.7, 8.5, 13.2],
            ),
        ];
        let mut generator = Generator::default();
        for shape in &shapes {
            for _ in 0..50 {
                let chosen = spots(shape, &mut generator).unwrap();
                assert_eq!(chosen.len(), 6);
                let held: Vec<&Spot> = chosen.iter().filter(|spot| spot.role == Role::HeldOut).collect();
                assert_eq!(held.len(), 3);
                for spot in &held {
                    let across =
                        fraction(&shape.index_1, spot.transition).expect("transition strictly inside an interval");
                    let down = fraction(&shape.index_2, spot.load).expect("load strictly inside an interval");
                    assert!(is_third(across), "transition fraction {across}");
                    assert!(is_third(down), "load fraction {down}");
                }
                for (a, first) in held.iter().enumerate() {
                    for second in &held[a + 1..] {
                        assert!(
                            first.transition != second.transition || first.load != second.load,
                            "held-out points repeat"
                        );
                    }
                }
            }
        }
    }

    #[test]
    fn held_out_points_reach_every_interval_and_both_thirds() {
        let shape = table(&[1.0, 2.0, 4.0], &[10.0, 20.0, 40.0]);
        let mut generator = Generator::default();
        let mut seen = std::collections::BTreeSet::new();
        for _ in 0..100 {
            for spot in spots(&shape, &mut generator).unwrap().iter().filter(|spot| spot.role == Role::HeldOut) {
                seen.insert((((spot.transition * 3.0).round()) as i64, ((spot.load * 3.0).round()) as i64));
            }
        }
        // 2 intervals and 2 thirds on each axis
        assert_eq!(seen.len(), 16);
    }

    #[test]
    fn point_choice_is_fixed_by_the_seed() {
        let shape = table(&[1.0, 2.0, 4.0, 8.0], &[10.0, 20.0, 40.0]);
        let first = spots(&shape, &mut Generator::default()).unwrap();
        let second = spots(&shape, &mut Generator::default()).unwrap();
        assert_eq!(first, second);
    }

    #[test]
    fn a_broken_table_gives_no_points() {
        let mut broken = table(&[1.0, 2.0], &[10.0, 20.0]);
        broken.index_1 = vec![2.0, 1.0];
        assert!(spots(&broken, &mut Generator::default()).is_err());
    }

    // library against spec

    #[test]
    fn corner_must_match_by_name_supply_and_temperature() {
        let corners = vec![
            Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), temp: 25.0, vdd: 1.8 },
            Corner { name: "ss_100C_1v60".to_string(), process: "ss".to_string(), temp: 100.0, vdd: 1.6 },
        ];
        let text = tiny_text();
        let library = reader::parse(&text, Path::new("tiny.lib")).unwrap();
        assert_eq!(corner_of(&library, &corners).unwrap().name, "tt_025C_1v80");

        let moved = |old: &str, new: &str| reader::parse(&text.replacen(old, new, 1), Path::new("moved.lib")).unwrap();
        let error = corner_of(&moved("voltage : 1.8;", "voltage : 1.62;"), &corners).unwrap_err();
        assert!(error.contains("vdd"), "{error}");
        let error = corner_of(&moved("temperature : 25;", "temperature : 26;"), &corners).unwrap_err();
        assert!(error.contains("25 C"), "{error}");
        let renamed = moved("operating_conditions (\"tt_025C_1v80\")", "operating_conditions (\"nokit_025C_1v80\")");
        assert!(corner_of(&renamed, &corners).is_err());
    }

    fn kit() -> KitHeader {
        crate::common::sky130_header()
    }

    #[test]
    fn thresholds_come_from_the_library() {
        let mut library = small();
        let header = library_header(&library, &kit()).unwrap();
        assert_eq!(header.slew_lower_threshold_pct_rise, 30.0);
        assert_eq!(header.slew_upper_threshold_pct_fall, 70.0);
        assert_eq!(header.slew_derate_from_library, 0.5);
        assert_eq!(header.current_unit, kit().current_unit);

        library.thresholds.output_threshold_pct_fall = None;
        assert!(library_header(&library, &kit()).unwrap_err().contains("output_threshold_pct_fall"));
        let mut library = small();
        library.thresholds.slew_derate_from_library = Some(0.0);
        assert!(library_header(&library, &kit()).is_err());
        let mut library = small();
        library.thresholds.slew_lower_threshold_pct_rise = Some(75.0);
        assert!(library_header(&library, &kit()).is_err());
    }

    fn planned(library: &Library, cell: &str) -> (usize, Vec<String>) {
        let header = library_header(library, &kit()).unwrap();
        let mut errors = Vec::new();
        let plan = plan_cell(
            library.cell(cell).unwrap(),
            &header,
            &Measured::new(),
            25.0,
            &mut Generator::default(),
            &mut errors,
        )
        .unwrap();
        (plan.planned.len(), errors)
    }

    #[test]
    fn every_group_and_edge_gets_six_points() {
        let library = small();
        let (count, errors) = planned(&library, "case_buf");
        assert!(errors.is_empty(), "{errors:?}");
        assert_eq!(count, 2 * 2 * 6);

        let header = library_header(&library, &kit()).unwrap();
        let mut errors = Vec::new();
        let plan = plan_cell(
            library.cell("case_buf").unwrap(),
            &header,
            &Measured::new(),
            25.0,
            &mut Generator::default(),
            &mut errors,
        )
        .unwrap();
        for item in &plan.planned {
            let PlanBench::Driver(reading) = &plan.bench else { panic!("a driver's plan reads its pins") };
            assert!(near(item.point.applied, item.spot.load - reading.z(item.point.edge)));
            assert_eq!(item.point.kind, Kind::Arc(item.kind));
        }
    }

    #[test]
    fn groups_that_cannot_be_simulated_are_errors() {
        let text = fs::read_to_string(case("libread/small.lib")).unwrap();
        let broken = |old: &str, new: &str| {
            assert_eq!(text.matches(old).count(), 1, "`{old}`");
            let library = reader::parse(&text.replacen(old, new, 1), Path::new("broken.lib")).unwrap();
            let (count, errors) = planned(&library, "case_buf");
            assert_eq!(errors.len(), 1, "{errors:?}");
            assert_eq!(count, 2 * 6, "the other group keeps its points");
            errors[0].clone()
        };
        assert!(broken(
            "timing_sense : negative_unate;\n        timing_type : three_state_enable;",
            "timing_sense : negative_unate;\n        timing_type : three_state_disable;"
        )
        .contains("timing_sense negative_unate disagrees"));
        assert!(broken(
            "timing_sense : negative_unate;\n        timing_type : three_state_enable;",
            "timing_sense : positive_unate;\n        timing_type : three_state_disable;"
        )
        .contains("of a three_state_disable arc must be scalar 0"));
        assert!(broken("related_pin : \"OE_N\";", "related_pin : \"A\";").contains("related_pin A is not OE_N"));
        assert!(broken("timing_type : three_state_enable;", "").contains("second combinational"));
        assert!(broken("timing_sense : positive_unate;", "timing_sense : negative_unate;").contains("timing_sense"));
        assert!(broken(
            "        fall_transition (case_2x2) {\n          index_1 (\"0.05, 0.4\");",
            "        fall_table (case_2x2) {\n          index_1 (\"0.05, 0.4\");"
        )
        .contains("fall_transition"));
        assert!(broken(
            "        cell_rise (case_2x2) {\n          index_1 (\"0.05, 0.4\");\n          index_2 (\"0.01, 0.02\");",
            "        cell_rise (case_2x2) {\n          index_1 (\"0.05, 0.4\");\n          index_2 (\"0.001, 0.02\");"
        )
        .contains("below Z's own rise capacitance"));
        assert!(broken("values (\"0.045, 0.075\"", "values (\"0.045, 0.045\"").contains("cannot be sized"));
    }

    #[test]
    fn an_edge_without_tables_is_left_out_of_the_plan() {
        let text = fs::read_to_string(case("libread/small.lib")).unwrap();
        let fall = "        cell_fall (case_2x2) {\n          index_1 (\"0.05, 0.4\");\n          index_2 (\"0.01, 0.02\");\n          values (\"0.14, 0.19\", \\\n                  \"0.34, 0.39\");\n        }\n        fall_transition (case_2x2) {\n          index_1 (\"0.05, 0.4\");\n          index_2 (\"0.01, 0.02\");\n          values (\"0.035, 0.065\", \\\n                  \"0.05, 0.095\");\n        }\n";
        assert_eq!(text.matches(fall).count(), 1);
        let library = reader::parse(&text.replacen(fall, "", 1), Path::new("rise_only.lib")).unwrap();
        let (count, errors) = planned(&library, "case_buf");
        assert!(errors.is_empty(), "{errors:?}");
        assert_eq!(count, 2 * 6 + 6, "both edges of the combinational group and the enable rise");
    }

    #[test]
    fn report_lists_every_value_and_every_error() {
        let spot = Spot { transition: 60e-12, load: 7e-15, role: Role::HeldOut };
        let comparison = |table: f64| Comparison {
            cell: "case_buf".to_string(),
            related: "A".to_string(),
            kind: ArcKind::Combinational,
            edge: Edge::Fall,
            spot,
            quantity: Quantity::Transition,
            table,
            measured: 100e-12,
        };
        let checked = Checked {
            cpu: 0.0,
            load_cpu: 0.0,
            jobs: 0,
            simulated: 0,
            library: "case_small".to_string(),
            corner: "typical_25C_1v50".to_string(),
            comparisons: vec![comparison(104e-12), comparison(106e-12)],
            errors: vec!["cell case_inv has no timing group on Z".to_string()],
            absent: vec!["nokit_cell".to_string()],
        };
        assert_eq!(checked.failures(), 1);
        let text = report(Path::new("case.lib"), Path::new("case.toml"), &checked);
        assert!(text.starts_with("# Arc check of case_small\n"));
        assert!(
            text.contains("| case_buf | A-Z combinational | fall | 60.00 | 7.000 | held-out | transition | 104.000 | 100.000 | 4.00 | 4.000 | pass |"),
            "{text}"
        );
        assert!(text.contains("| 106.000 | 100.000 | 6.00 | 6.000 | fail |"), "{text}");
        assert!(text.contains("1 of 2 values pass."));
        assert!(text.contains("nokit_cell"));
        assert!(text.contains("- cell case_inv has no timing group on Z"));
    }

    /// A spec of the kit's typical corner and one driver, whose netlist and models are never read.
    fn bare_spec(header: &Path, driver: &str) -> Spec {
        Spec {
            file: PathBuf::from("bare.toml"),
            kit: crate::spec::Kit {
                name: "sky130A".to_string(),
                models: PathBuf::from("unread/models.spice"),
                header: header.to_path_buf(),
                lef: PathBuf::from("unread/cells.lef"),
            },
            options: Vec::new(),
            corners: vec![Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), temp: 25.0, vdd: 1.8 }],
            corner_headers: BTreeMap::new(),
            grids: BTreeMap::new(),
            drivers: vec![crate::spec::Driver {
                name: driver.to_string(),
                netlist: PathBuf::from("unread/cells.spice"),
                function: "!A".to_string(),
                input: "A".to_string(),
                inverting: true,
                enable: "TE".to_string(),
                enable_level: crate::common::Level::High,
                class: "small".to_string(),
                area: crate::spec::Area::Lef,
            }],
            gates: Vec::new(),
            disable: writer::Disable { pull_ratio: 25.0, change_pct: 10.0 },
        }
    }

    fn kit_header() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/kit_header/sky130_fd_sc_hd__tt_025C_1v80.lib")
    }

    #[test]
    fn an_unreadable_library_or_kit_header_fails_before_any_comparison() {
        let folder = std::env::temp_dir().join(format!("zone-drift-check-unread-{}", std::process::id()));
        let report_path = folder.join("report.md");
        let spec = bare_spec(&kit_header(), "sky130_fd_sc_hd__einvp_1");
        let error =
            check_arcs(&folder.join("absent.lib"), &spec, &folder.join("build"), &report_path, &quiet(), &full(&spec))
                .unwrap_err();
        assert!(error.contains("absent.lib") && error.contains("cannot read"), "{error}");
        assert!(!error.contains("values pass"), "{error}");
        assert!(!report_path.exists());

        let spec = bare_spec(&folder.join("absent_header.lib"), "sky130_fd_sc_hd__einvp_1");
        let error =
            check_arcs(&case("check/tiny.lib"), &spec, &folder.join("build"), &report_path, &quiet(), &full(&spec))
                .unwrap_err();
        assert!(error.contains("absent_header.lib"), "{error}");
        assert!(!error.contains("values pass"), "{error}");
        assert!(!report_path.exists());
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_library_without_a_spec_cell_fails() {
        let spec = bare_spec(&kit_header(), "sky130_fd_sc_hd__einvp_1");
        let folder = std::env::temp_dir().join(format!("zone-drift-check-none-{}", std::process::id()));
        let library = folder.join("other.lib");
        fs::create_dir_all(&folder).unwrap();
        fs::write(&library, tiny_text().replace("sky130_fd_sc_hd__einvp_1", "nokit_einvp_1")).unwrap();
        let report_path = folder.join("report.md");
        let error =
            check_arcs(&library, &spec, &folder.join("build"), &report_path, &quiet(), &full(&spec)).unwrap_err();
        assert!(error.contains("no cell of the spec"), "{error}");
        assert!(fs::read_to_string(&report_path).unwrap().contains("no cell of the spec"));

        let error =
            check_arcs(&folder.join("absent.lib"), &spec, &folder.join("build"), &report_path, &quiet(), &full(&spec))
                .unwrap_err();
        assert!(error.contains("cannot read"), "{error}");
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_library_with_disable_arcs_must_record_its_bench() {
        let spec = bare_spec(&kit_header(), "sky130_fd_sc_hd__einvn_4");
        let text = fs::read_to_string(case("liberty/sample.lib")).unwrap();
        let kept = ["  zd_disable_pull_ratio : 25;\n", "  zd_disable_change_pct : 10;\n"];
        for line in kept {
            assert_eq!(text.matches(line).count(), 1, "{line}");
        }
        let bare = kept.iter().fold(text.clone(), |text, line| text.replace(line, ""));
        let library = reader::parse(&bare, Path::new("bare.lib")).unwrap();
        assert_eq!(library.disable, None);
        let folder = |_: &str, _: &str| PathBuf::from("unused");
        let checked = compare_library(&library, &spec, &kit(), &Measured::new(), &folder, &quiet(), &full(&spec));
        assert_eq!(checked.errors.len(), 1, "{:?}", checked.errors);
        assert!(checked.errors[0].contains("records no zd_disable_pull_ratio"), "{:?}", checked.errors);
        assert!(checked.comparisons.is_empty());

        // with the bench recorded, the pull still needs the measured on-resistance
        let library = reader::parse(&text, Path::new("sample.lib")).unwrap();
        assert_eq!(library.disable, Some(writer::Disable { pull_ratio: 25.0, change_pct: 10.0 }));
        let mut errors = Vec::new();
        let header = library_header(&library, &kit()).unwrap();
        plan_cell(
            library.cell("sky130_fd_sc_hd__einvn_4").unwrap(),
            &header,
            &Measured::new(),
            25.0,
            &mut Generator::default(),
            &mut errors,
        )
        .unwrap();
        assert!(
            errors.iter().any(|error| error.contains("no measured fall on-resistance for the rise disable pull")),
            "{errors:?}"
        );
    }

    #[test]
    fn a_disable_point_that_does_not_hold_z_fails_its_comparison() {
        // the sample's made-up indices start below its Z capacitance, which is lowered here
        let mut library = reader::read(&case("liberty/sample.lib")).unwrap();
        let z = library.cells[0].pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        (z.capacitance, z.rise_capacitance, z.fall_capacitance) = (Some(0.5e-15), Some(0.5e-15), Some(0.5e-15));
        let header = library_header(&library, &kit()).unwrap();
        let measured: Measured = [(Edge::Rise, 6e3), (Edge::Fall, 2e3)]
            .into_iter()
            .map(|(edge, ohms)| (("sky130_fd_sc_hd__einvn_4".to_string(), edge), ohms))
            .collect();
        let mut errors = Vec::new();
        let plan = plan_cell(
            library.cell("sky130_fd_sc_hd__einvn_4").unwrap(),
            &header,
            &measured,
            25.0,
            &mut Generator::default(),
            &mut errors,
        )
        .unwrap();
        assert!(errors.is_empty(), "{errors:?}");
        let levels = Levels::new(
            &Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), temp: 25.0, vdd: 1.8 },
            &header,
        );
        let chosen: Vec<&Planned> =
            plan.planned.iter().filter(|planned| planned.kind == ArcKind::ThreeStateDisable).collect();
        assert_eq!(chosen.len(), 12, "three grid and three held-out points on each edge");

        // an outcome of each point with the delay that its table gives, Z held by the divider or left at the pull's rail
        let outcome = |planned: &Planned, holds: bool| {
            let resistance = plan.resistance[&(planned.kind, planned.point.edge)];
            let high = planned.point.edge == Edge::Fall;
            let off = if holds { 1.8 * resistance / (resistance + planned.point.pull) } else { 1.8 };
            let level = if high { 1.8 - off } else { off };
            let values = [
                ("zd_delay", interpolate(&planned.delay, planned.spot.transition, planned.spot.load)),
                ("zd_hold", level),
                ("zd_op", level),
                ("zd_vdd", 1.8),
                ("zd_target", if high { level - 0.18 } else { level + 0.18 }),
                ("@rz[resistance]", planned.point.pull),
            ];
            Outcome {
                point: planned.point,
                values: values.iter().map(|(name, value)| (name.to_string(), *value)).collect(),
                failed: Vec::new(),
            }
        };
        let cell = CellPlan {
            name: plan.name.clone(),
            bench: plan.bench.clone(),
            planned: vec![clone_planned(chosen[0])],
            resistance: plan.resistance.clone(),
        };
        for holds in [true, false] {
            let found = comparisons_of(&cell, &[outcome(&cell.planned[0], holds)], &levels).unwrap();
            assert_eq!(found.len(), 1, "a disable point compares its delay alone");
            assert_eq!(found[0].passes(), holds, "{:?}", found[0]);
        }
    }

    fn clone_planned(planned: &Planned) -> Planned {
        Planned {
            related: planned.related.clone(),
            kind: planned.kind,
            spot: planned.spot,
            point: planned.point,
            delay: planned.delay.clone(),
            transition: planned.transition.clone(),
        }
    }

    // gates

    const NAND: &str = "zd_case_nand2";

    fn gate_spec() -> Spec {
        crate::spec::read(&case("gates/spec.toml")).unwrap_or_else(|error| panic!("{error}"))
    }

    fn nand_text() -> String {
        fs::read_to_string(case("gates/nand2.lib")).unwrap()
    }

    fn gate_plans(text: &str, measured: &Measured) -> (Vec<CellPlan>, Vec<String>) {
        let library = reader::parse(text, Path::new("nand2.lib")).unwrap();
        let header = library_header(&library, &kit()).unwrap();
        let mut errors = Vec::new();
        let plans = plan_gate(
            library.cell(NAND).unwrap(),
            &gate_spec(),
            &header,
            measured,
            &mut Generator::default(),
            &mut errors,
        )
        .unwrap_or_else(|error| panic!("{error}"));
        (plans, errors)
    }

    fn bench_of(plan: &CellPlan) -> &Driver {
        match &plan.bench {
            PlanBench::Gate(bench) => bench,
            PlanBench::Driver(_) => panic!("a gate's plan carries its bench"),
        }
    }

    #[test]
    fn a_gate_bench_holds_its_one_side_input() {
        let made = bench::test_gate();
        let side = |pins: &[&str]| pins.iter().map(|pin| (pin.to_string(), Level::High)).collect();
        let input =
            |pins: &[&str], forced| Sensitised { pin: "A".to_string(), side: side(pins), inverting: true, forced };
        let found = gate_bench("nand", &input(&["B"], Some(true)), made.subcircuit.clone()).unwrap();
        assert_eq!(
            (found.name, found.input, found.enable, found.enable_level, found.inverting, found.gate),
            (made.name, made.input, made.enable, made.enable_level, made.inverting, made.gate)
        );
        assert_eq!(found.subcircuit, made.subcircuit);

        let inverter = gate_bench("nand", &input(&[], None), made.subcircuit.clone()).unwrap();
        assert_eq!((inverter.enable.as_str(), inverter.gate), ("", Some(GateSide { forced: None })));
        let error = gate_bench("nand", &input(&["B", "C"], None), made.subcircuit).unwrap_err();
        assert_eq!(error, "nand: input A has more than one side input");
    }

    #[test]
    fn each_input_of_a_gate_gets_its_own_bench() {
        let (plans, errors) = gate_plans(&nand_text(), &Measured::new());
        assert!(errors.is_empty(), "{errors:?}");
        assert_eq!(plans.len(), 2);
        for (plan, (input, other)) in plans.iter().zip([("A", "B"), ("B", "A")]) {
            let bench = bench_of(plan);
            assert_eq!(plan.name, NAND);
            assert_eq!(bench.bench_name(), format!("{NAND}/{input}"));
            assert_eq!((bench.input.as_str(), bench.enable.as_str()), (input, other));
            assert_eq!(bench.enable_level, Level::High, "{input}");
            assert!(bench.inverting);
            assert_eq!(bench.gate, Some(GateSide { forced: Some(true) }));
            assert_eq!(bench.subcircuit.ports, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]);
            assert_eq!(plan.planned.len(), 2 * 6, "{input}");
            for planned in &plan.planned {
                assert_eq!(planned.related, input);
                assert_eq!(planned.kind, ArcKind::Combinational);
                assert_eq!(planned.point.kind, Kind::Arc(ArcKind::Combinational));
                assert_eq!(planned.point.load, planned.spot.load);
                assert_eq!(planned.point.applied, planned.spot.load);
                assert_eq!(planned.point.pull, 0.0);
            }
            let keys: Vec<&(ArcKind, Edge)> = plan.resistance.keys().collect();
            assert_eq!(keys, [&(ArcKind::Combinational, Edge::Rise), &(ArcKind::Combinational, Edge::Fall)]);
        }
        // the two inputs have tables of their own
        assert_ne!(plans[0].planned[0].delay, plans[1].planned[0].delay);
    }

    #[test]
    fn a_gate_takes_its_measured_resistance_by_bench_name() {
        let (sized, _) = gate_plans(&nand_text(), &Measured::new());
        let rise = (ArcKind::Combinational, Edge::Rise);
        for (taken, other) in [(0, 1), (1, 0)] {
            let input = &bench_of(&sized[taken]).input;
            let measured = Measured::from([((format!("{NAND}/{input}"), Edge::Rise), 4321.0)]);
            let (plans, errors) = gate_plans(&nand_text(), &measured);
            assert!(errors.is_empty(), "{errors:?}");
            assert_eq!(plans[taken].resistance[&rise], 4321.0);
            assert_eq!(plans[other].resistance[&rise], sized[other].resistance[&rise]);
            assert_ne!(sized[taken].resistance[&rise], 4321.0);
        }
        // the cell's own name keys a driver's figure, never a gate input's
        let (plans, _) = gate_plans(&nand_text(), &Measured::from([((NAND.to_string(), Edge::Rise), 4321.0)]));
        assert!(plans.iter().all(|plan| plan.resistance[&rise] != 4321.0));
    }

    #[test]
    fn gate_groups_that_cannot_be_simulated_are_errors() {
        let text = nand_text();
        let b_group =
            "related_pin : \"B\";\n        timing_sense : negative_unate;\n        timing_type : combinational;";
        assert_eq!(text.matches(b_group).count(), 1);
        let broken = |to: &str| {
            let (plans, errors) = gate_plans(&text.replacen(b_group, to, 1), &Measured::new());
            assert_eq!(errors.len(), 1, "{errors:?}");
            assert_eq!(plans.len(), 1, "the group from A keeps its plan");
            assert_eq!(bench_of(&plans[0]).input, "A");
            assert_eq!(plans[0].planned.len(), 2 * 6);
            errors[0].clone()
        };
        let error = broken(&b_group.replace("\"B\"", "\"C\""));
        assert!(error.starts_with("cell zd_case_nand2 timing group from C (line "), "{error}");
        assert!(error.ends_with("related_pin C is no input of Y's function !(A&B)"), "{error}");
        let error = broken(&b_group.replace("negative_unate", "positive_unate"));
        assert!(error.ends_with("timing_sense positive_unate disagrees with Y's function, which gives negative_unate"));
        let error = broken(&b_group.replace("\"B\"", "\"A\""));
        assert!(error.ends_with("a second group from A"), "{error}");
        let error = broken(&b_group.replace("timing_type : combinational", "timing_type : three_state_enable"));
        assert!(error.ends_with("a gate's output has a three_state_enable group"), "{error}");
    }

    #[test]
    fn a_gate_that_cannot_be_planned_fails() {
        let text = nand_text();
        let library = reader::parse(&text, Path::new("nand2.lib")).unwrap();
        let header = library_header(&library, &kit()).unwrap();
        let cell = library.cell(NAND).unwrap();
        let plan = |cell: &reader::Cell, spec: &Spec, errors: &mut Vec<String>| {
            plan_gate(cell, spec, &header, &Measured::new(), &mut Generator::default(), errors).map(|plans| plans.len())
        };

        let mut errors = Vec::new();
        let mut spec = gate_spec();
        spec.gates[0].name = "zd_case_nor2".to_string();
        assert!(plan(cell, &spec, &mut errors).unwrap_err().contains("cell zd_case_nand2 is no gate of the spec"));
        let mut spec = gate_spec();
        spec.gates[0].netlist = case("gates/absent.spice");
        assert!(plan(cell, &spec, &mut errors).unwrap_err().contains("absent.spice"));
        let mut three_state = cell.clone();
        three_state.pins.iter_mut().find(|pin| pin.name == "Y").unwrap().three_state = Some("!B".to_string());
        assert!(plan(&three_state, &gate_spec(), &mut errors).unwrap_err().contains("three-state"));
        assert!(errors.is_empty(), "{errors:?}");

        let mut bare = cell.clone();
        bare.pins.iter_mut().find(|pin| pin.name == "Y").unwrap().timing.clear();
        assert_eq!(plan(&bare, &gate_spec(), &mut errors), Ok(0));
        assert_eq!(errors, ["cell zd_case_nand2 has no timing group on Y"]);
    }
}
