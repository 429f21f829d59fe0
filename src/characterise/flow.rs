use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::characterise::direct::{self, Checked, Comparison, Quantity};
use crate::characterise::refine::{self, Limits, Miss, Refiner};
use crate::common::{ArcKind, Corner, Edge, KitHeader, Level, Sense, Table};
use crate::liberty::{reader, writer};
use crate::netlist;
use crate::simulate::bench::{self, Driver, Kind, Levels, Outcome, Pin, Pins, Point, RiseFall};
use crate::simulate::deck::{Templates, SHIPPED};
use crate::simulate::include;
use crate::simulate::job::{self, Job, Ran, Setup, Timer};
use crate::simulate::kinds::{disable, resistance};
use crate::simulate::pool::{self, Pool, Role};
use crate::simulate::render;
use crate::spec;

pub const ARCS: [(ArcKind, Edge); 6] = [
    (ArcKind::Combinational, Edge::Rise),
    (ArcKind::Combinational, Edge::Fall),
    (ArcKind::ThreeStateEnable, Edge::Rise),
    (ArcKind::ThreeStateEnable, Edge::Fall),
    (ArcKind::ThreeStateDisable, Edge::Rise),
    (ArcKind::ThreeStateDisable, Edge::Fall),
];

/// Quantities that the refinement tabulates for an arc: delay and transition, or the delay alone
/// for a disable arc, whose transition is scalar 0.
fn quantities(kind: ArcKind) -> usize {
    if kind == ArcKind::ThreeStateDisable {
        1
    } else {
        2
    }
}

/// Which judgement found a point outside the specification's bound.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Source {
    /// a point of the refinement off the final grid
    Probe,
    /// a grid or held-out point of the direct-run check
    Direct,
}

impl Source {
    pub fn name(self) -> &'static str {
        match self {
            Source::Probe => "probe",
            Source::Direct => "direct",
        }
    }
}

#[derive(Debug, Clone)]
pub struct ArcMiss {
    pub kind: ArcKind,
    /// a gate's related pin; a driver's arcs name none
    pub related: Option<String>,
    pub edge: Edge,
    pub miss: Miss,
    pub source: Source,
}

/// The worst probe of one arc edge against the refinement aim, and whether the arc was written.
#[derive(Debug, Clone)]
pub struct ArcSummary {
    pub kind: ArcKind,
    pub related: Option<String>,
    pub edge: Edge,
    /// the probe with the largest error over the aim's tolerance
    pub worst: Option<Miss>,
    /// probes that miss the aim
    pub over_aim: usize,
    /// probes and direct-run points that miss the bound
    pub over_bound: usize,
    pub written: bool,
}

/// One disable edge of a cell and corner: its pull, held level, delay range and hand check.
#[derive(Debug, Clone)]
pub struct DisableSummary {
    pub edge: Edge,
    pub held: disable::Held,
    /// least and greatest delay of the table
    pub range: (f64, f64),
    pub hand: disable::HandCheck,
}

#[derive(Debug, Clone)]
pub struct Characterised {
    pub cell: writer::Cell,
    /// pins of the driver, or of a gate's first input
    pub pins: Pins,
    /// each input of a gate with the pins of its bench; none for a driver
    pub inputs: Vec<(String, Pins)>,
    pub disable: Vec<DisableSummary>,
    pub misses: Vec<ArcMiss>,
    pub arcs: Vec<ArcSummary>,
    pub checked: Checked,
    /// role, gate input where the cell is a gate, and outcome of every point
    pub points: Vec<(String, Option<String>, Outcome)>,
    /// final index of each arc edge, written or left out
    pub index: Vec<ArcIndex>,
    pub jobs: usize,
    pub simulated: usize,
    /// points simulated here, by what they were for
    pub roles: Roles,
    /// CPU seconds of every ngspice process of the cell and corner
    pub cpu: f64,
    /// the part of `cpu` spent loading decks and models, before the first point of each job
    pub load_cpu: f64,
}

/// Points that ngspice ran for one cell and corner, by what they were for.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct Roles {
    pub pins: usize,
    pub grid: usize,
    pub probes: usize,
    pub direct: usize,
}

pub struct Context<'a> {
    pub spec: &'a spec::Spec,
    pub build: &'a Path,
    pub pool: &'a Pool<'a>,
    pub setup: &'a Setup,
}

/// The setup of every job of a command on the spec: its jobs load the generated include of the
/// devices that the spec's netlists use.
pub fn setup_of(spec: &spec::Spec, build: &Path) -> Result<Setup, String> {
    let mut netlists = Vec::new();
    for cell in cells_of(spec) {
        netlists.push(netlist::read_subcircuit(cell.netlist(), cell.name())?.text);
    }
    Ok(Setup::reduced(spec.kit.models.clone(), spec.options.clone(), build, netlists))
}

/// Every device of every cell must lie in a size bin of its model at each section that the
/// spec runs, because ngspice would otherwise stop at the first job of the cell.
pub fn check_bins(spec: &spec::Spec) -> Result<(), String> {
    let mut subcircuits = Vec::new();
    for cell in cells_of(spec) {
        subcircuits.push(netlist::read_subcircuit(cell.netlist(), cell.name())?);
    }
    let texts: Vec<&str> = subcircuits.iter().map(|subcircuit| subcircuit.text.as_str()).collect();
    let mut sections: Vec<&str> = spec.corners.iter().map(|corner| corner.process.as_str()).collect();
    sections.dedup();
    let mut errors = Vec::new();
    for section in sections {
        let text = include::generate(&spec.kit.models, section, &texts)?;
        let bins = include::bins(&text)?;
        let scale = include::scale(&text)?;
        for subcircuit in &subcircuits {
            for device in netlist::devices(subcircuit)? {
                let (length, width) = (device.l * scale, device.w * scale);
                match bins.get(&device.model.to_ascii_lowercase()) {
                    Some(found) if include::in_a_bin(found, length, width) => {}
                    Some(_) => errors.push(format!(
                        "{} {}: {} with L {} um and W {} um lies in no bin of {} at section {}",
                        subcircuit.name, device.name, device.model, device.l, device.w, device.model, section
                    )),
                    None => errors.push(format!(
                        "{} {}: the models of section {} hold no binned {}",
                        subcircuit.name, device.name, section, device.model
                    )),
                }
            }
        }
    }
    if errors.is_empty() {
        Ok(())
    } else {
        Err(errors.join("\n"))
    }
}

pub fn driver_of(spec_driver: &spec::Driver) -> Result<Driver, String> {
    let subcircuit = netlist::read_subcircuit(&spec_driver.netlist, &spec_driver.name)?;
    Ok(Driver {
        name: spec_driver.name.clone(),
        input: spec_driver.input.clone(),
        enable: spec_driver.enable.clone(),
        enable_level: spec_driver.enable_level,
        inverting: spec_driver.inverting,
        subcircuit,
        gate: None,
    })
}

/// A cell of the spec: a tri-state driver, or a gate each of whose inputs has a bench of its own.
#[derive(Debug, Clone, Copy)]
pub enum CellSpec<'a> {
    Driver(&'a spec::Driver),
    Gate(&'a spec::Gate),
}

impl CellSpec<'_> {
    pub fn name(&self) -> &str {
        match self {
            CellSpec::Driver(driver) => &driver.name,
            CellSpec::Gate(gate) => &gate.name,
        }
    }

    pub fn netlist(&self) -> &Path {
        match self {
            CellSpec::Driver(driver) => &driver.netlist,
            CellSpec::Gate(gate) => &gate.netlist,
        }
    }

    pub fn class(&self) -> &str {
        match self {
            CellSpec::Driver(driver) => &driver.class,
            CellSpec::Gate(gate) => &gate.class,
        }
    }

    pub fn area(&self) -> spec::Area {
        match self {
            CellSpec::Driver(driver) => driver.area,
            CellSpec::Gate(gate) => gate.area,
        }
    }
}

/// The drivers of the spec, then its gates.
pub fn cells_of(spec: &spec::Spec) -> Vec<CellSpec<'_>> {
    spec.drivers.iter().map(CellSpec::Driver).chain(spec.gates.iter().map(CellSpec::Gate)).collect()
}

/// The benches of a cell: a driver's one, or one per input of a gate, the other input held at
/// the level that lets this one move Y.
pub fn benches_of(cell: CellSpec) -> Result<Vec<Driver>, String> {
    let gate = match cell {
        CellSpec::Driver(driver) => return Ok(vec![driver_of(driver)?]),
        CellSpec::Gate(gate) => gate,
    };
    let subcircuit = netlist::read_subcircuit(&gate.netlist, &gate.name)?;
    gate.inputs.iter().map(|input| direct::gate_bench(&gate.name, input, subcircuit.clone())).collect()
}

/// The arc edges of a bench: a driver's six, or a gate input's combinational rise and fall.
pub fn arcs_of(driver: &Driver) -> &'static [(ArcKind, Edge)] {
    if driver.gate.is_some() {
        &ARCS[..2]
    } else {
        &ARCS
    }
}

/// The related pin that names a gate's arc, none for a driver's.
pub fn related_of(driver: &Driver) -> Option<String> {
    driver.gate.map(|_| driver.input.clone())
}

fn work_folder(build: &Path, corner: &Corner, cell: &str, job: &str) -> PathBuf {
    job::work_root(build).join(&corner.name).join(cell).join(job)
}

/// Where a cell and corner's jobs run: the pool, the build folder, the setup and the templates.
pub struct Setting<'a> {
    pub pool: &'a Pool<'a>,
    pub build: &'a Path,
    pub setup: Setup,
    pub templates: &'a Templates,
}

/// Pin capacitances and on-resistance, with the job that gave them.
pub fn measure_pins(
    context: &Context,
    corner: &Corner,
    driver: &Driver,
    levels: &Levels,
) -> Result<(Pins, Ran), String> {
    let setting =
        Setting { pool: context.pool, build: context.build, setup: context.setup.clone(), templates: &SHIPPED };
    measure_pins_with(&setting, corner, driver, levels)
}

pub fn measure_pins_with(
    setting: &Setting,
    corner: &Corner,
    driver: &Driver,
    levels: &Levels,
) -> Result<(Pins, Ran), String> {
    let points = bench::pins_points(driver);

    let timer = Timer::start();
    let count = points.len();
    let job = Job {
        label: format!("{} {} pins", driver.bench_name(), corner.name),
        folder: work_folder(setting.build, corner, &driver.name, &format!("pins{}", driver.bench_tag())),
        setup: &setting.setup,
        templates: setting.templates,
        corner,
        driver,
        levels,
        resistances: vec![0.0; count],
        points,
        lenient: false,
        finished: None,
    };
    let ran = setting.pool.run(job, Role::Setup)?;
    setting.pool.progress(&format!(
        "{} {} pins: {} points, {:.1} s, {:.1} CPU s",
        driver.bench_name(),
        corner.name,
        count,
        timer.seconds(),
        ran.cpu
    ));

    let pins = resistance::pins(driver, &ran.outcomes)?;
    Ok((pins, ran))
}

fn key(x: f64, y: f64) -> (u64, u64) {
    (x.to_bits(), y.to_bits())
}

/// Names a refinement job by its batch, which is not the refiner's round.
fn batch_label(cell: &str, corner: &Corner, number: usize) -> String {
    format!("{} {} batch {}", cell, corner.name, number)
}

/// Whether a simulated value lies outside the specification's bound around the table's.
fn over_bound(miss: &Miss) -> bool {
    !refine::within(miss.table, miss.probe)
}

/// Error of a point over the aim's tolerance, which orders the probes of one arc.
fn severity(miss: &Miss, limits: &Limits) -> f64 {
    miss.error_abs / (limits.pct / 100.0 * miss.probe.abs()).max(limits.abs)
}

/// The worst of the judged points, by error over the aim's tolerance.
pub fn worst<'m>(judged: &'m [Miss], limits: &Limits) -> Option<&'m Miss> {
    judged.iter().max_by(|a, b| severity(a, limits).total_cmp(&severity(b, limits)))
}

fn cell_group(driver: &Driver, pins: &Pins, area: f64, groups: Vec<writer::Timing>) -> writer::Cell {
    let input = |name: &str, capacitance: &RiseFall| writer::Pin {
        name: name.to_string(),
        direction: writer::Direction::Input,
        capacitance: Some(writer::PinCapacitance { rise: capacitance.rise, fall: capacitance.fall }),
        function: None,
        three_state: None,
        timing: Vec::new(),
    };
    writer::Cell {
        name: driver.name.clone(),
        area,
        pins: vec![
            input(&driver.input, &pins.input),
            input(&driver.enable, &pins.enable),
            writer::Pin {
                name: "Z".to_string(),
                direction: writer::Direction::Output,
                capacitance: Some(writer::PinCapacitance { rise: pins.z.rise, fall: pins.z.fall }),
                function: Some(if driver.inverting { format!("(!{})", driver.input) } else { driver.input.clone() }),
                three_state: Some(match driver.enable_level {
                    Level::Low => driver.enable.clone(),
                    Level::High => format!("(!{})", driver.enable),
                }),
                timing: groups,
            },
        ],
    }
}

/// Timing groups of the arc edges that are kept, in the order of `ARCS`.
fn timing_groups(driver: &Driver, tables: &BTreeMap<(ArcKind, Edge), (Table, Table)>) -> Vec<writer::Timing> {
    let mut timing: BTreeMap<ArcKind, writer::Timing> = BTreeMap::new();
    for ((kind, edge), (delay, transition)) in tables {
        let entry = timing.entry(*kind).or_insert_with(|| writer::Timing {
            related_pin: match kind {
                ArcKind::Combinational => driver.input.clone(),
                ArcKind::ThreeStateEnable | ArcKind::ThreeStateDisable => driver.enable.clone(),
            },
            sense: sense_of(driver, *kind),
            kind: *kind,
            cell_rise: None,
            cell_fall: None,
            rise_transition: None,
            fall_transition: None,
        });
        match edge {
            Edge::Rise => {
                entry.cell_rise = Some(delay.clone());
                entry.rise_transition = Some(transition.clone());
            }
            Edge::Fall => {
                entry.cell_fall = Some(delay.clone());
                entry.fall_transition = Some(transition.clone());
            }
        }
    }
    timing.into_values().collect()
}

/// A comparison of the direct-run check as a miss of its arc.
fn direct_miss(comparison: &Comparison, related: Option<String>) -> ArcMiss {
    let error = (comparison.table - comparison.measured).abs();
    ArcMiss {
        kind: comparison.kind,
        related,
        edge: comparison.edge,
        source: Source::Direct,
        miss: Miss {
            quantity: match comparison.quantity {
                Quantity::Delay => 0,
                Quantity::Transition => 1,
            },
            x: comparison.spot.transition,
            y: comparison.spot.load,
            table: comparison.table,
            probe: comparison.measured,
            error_pct: if comparison.measured == 0.0 {
                f64::INFINITY
            } else {
                100.0 * error / comparison.measured.abs()
            },
            error_abs: error,
        },
    }
}

pub fn characterise(
    context: &Context,
    spec_cell: CellSpec,
    corner: &Corner,
    header: &KitHeader,
) -> Result<Characterised, String> {
    let benches = benches_of(spec_cell)?;
    let name = spec_cell.name().to_string();
    let mut levels = Levels::new(corner, header);
    levels.change = context.spec.disable.change_pct / 100.0;
    let ratio = context.spec.disable.pull_ratio;
    let setup = context.setup;
    let area = match spec_cell.area() {
        spec::Area::Lef => netlist::read_lef_area(&context.spec.kit.lef, &name)?,
        spec::Area::Devices => netlist::device_area(&benches[0].subcircuit)?,
    };

    // the pins job of every bench at once
    let measured: Vec<Result<(Pins, Ran), String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = benches
            .iter()
            .map(|driver| {
                let levels = &levels;
                scope.spawn(move || measure_pins(context, corner, driver, levels))
            })
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().unwrap_or_else(|_| Err("a pins job panicked".to_string())))
            .collect()
    });
    let mut pins = Vec::new();
    let mut ran = Ran::default();
    let mut points: Vec<(String, usize, Outcome)> = Vec::new();
    for (bench, result) in measured.into_iter().enumerate() {
        let (bench_pins, pins_ran) = result?;
        ran.add_cost(&pins_ran);
        ran.fresh.extend(&pins_ran.fresh);
        points.extend(pins_ran.outcomes.into_iter().map(|outcome| ("pins".to_string(), bench, outcome)));
        pins.push(bench_pins);
    }

    // each edge's load index starts the spec's first load above Z's own capacitance for that edge,
    // and at the first load itself for a gate, whose Y has none
    let grid = context.spec.grid(spec_cell.class());
    let index_1: Vec<f64> = grid.transition_ns.iter().map(|ns| ns * 1e-9).collect();
    let limits = Limits::project();
    let arcs: Vec<(usize, ArcKind, Edge)> = benches
        .iter()
        .enumerate()
        .flat_map(|(bench, driver)| arcs_of(driver).iter().map(move |(kind, edge)| (bench, *kind, *edge)))
        .collect();
    let mut refiners: Vec<Refiner> = arcs
        .iter()
        .map(|(bench, kind, edge)| {
            Refiner::new(
                index_1.clone(),
                bench::load_index(&pins[*bench], *edge, &grid.load_pf),
                quantities(*kind),
                limits,
            )
        })
        .collect();
    let mut helds: BTreeMap<Edge, disable::Held> = BTreeMap::new();
    let mut number = 0;
    while refiners.iter().any(|refiner| !refiner.finished()) {
        // one job a bench, each holding every wanted point of its arcs
        let mut batches: Vec<(Vec<Point>, Vec<(usize, f64, f64)>)> = vec![(Vec::new(), Vec::new()); benches.len()];
        for (arc, refiner) in refiners.iter().enumerate() {
            if refiner.finished() {
                continue;
            }
            let (bench, kind, edge) = arcs[arc];
            for (x, y) in refiner.wanted() {
                batches[bench].0.push(
                    render::arc_point(&pins[bench], kind, edge, x, y, ratio)
                        .map_err(|error| format!("{} {}: {}", name, corner.name, error))?,
                );
                batches[bench].1.push((arc, x, y));
            }
        }

        let results: Vec<(usize, Result<Ran, String>)> = std::thread::scope(|scope| {
            let handles: Vec<_> = batches
                .iter()
                .enumerate()
                .filter(|(_, (batch, _))| !batch.is_empty())
                .map(|(bench, (batch, _))| {
                    let (driver, bench_pins, levels) = (&benches[bench], &pins[bench], &levels);
                    scope.spawn(move || {
                        let timer = Timer::start();
                        let label = batch_label(&driver.bench_name(), corner, number);
                        let job = Job {
                            label: label.clone(),
                            folder: work_folder(
                                context.build,
                                corner,
                                &driver.name,
                                &format!("batch{}{}", number, driver.bench_tag()),
                            ),
                            setup,
                            templates: &SHIPPED,
                            corner,
                            driver,
                            levels,
                            resistances: batch
                                .iter()
                                .map(|point| resistance::point_resistance(bench_pins, point))
                                .collect(),
                            points: batch.clone(),
                            lenient: false,
                            finished: None,
                        };
                        let result = context.pool.run(job, Role::Work);
                        if let Ok(done) = &result {
                            context.pool.progress(&format!(
                                "{}: {} points, {:.1} s, {:.1} CPU s",
                                label,
                                batch.len(),
                                timer.seconds(),
                                done.cpu
                            ));
                        }
                        (bench, result)
                    })
                })
                .collect();
            handles
                .into_iter()
                .map(|handle| handle.join().unwrap_or_else(|_| (0, Err("a refinement job panicked".to_string()))))
                .collect()
        });

        for (bench, result) in results {
            let done = result?;
            ran.add_cost(&done);
            ran.fresh.extend(&done.fresh);
            let owners = std::mem::take(&mut batches[bench].1);
            for ((arc, x, y), outcome) in owners.into_iter().zip(done.outcomes) {
                let (_, kind, edge) = arcs[arc];
                let delay = outcome.values["zd_delay"];
                let values = if kind == ArcKind::ThreeStateDisable {
                    let held = disable::held(
                        &outcome,
                        resistance::point_resistance(&pins[bench], &outcome.point),
                        levels.change,
                    )
                    .map_err(|error| format!("{} {}: {}", name, corner.name, error))?;
                    helds.insert(edge, held);
                    vec![delay]
                } else {
                    vec![delay, outcome.values["zd_slew"] / header.slew_derate_from_library]
                };
                refiners[arc].supply(x, y, values)?;
                points.push((format!("batch{}", number), bench, outcome));
            }
        }
        for refiner in refiners.iter_mut().filter(|refiner| !refiner.finished()) {
            refiner.advance()?;
        }
        number += 1;
    }

    // an arc edge stays when every probe lies within the bound, whatever it missed of the aim
    let mut misses = Vec::new();
    let mut summaries = Vec::new();
    let mut kept: BTreeMap<(usize, ArcKind, Edge), (Table, Table)> = BTreeMap::new();
    let mut delays = BTreeMap::new();
    let mut probes: Vec<(usize, f64, f64)> = Vec::new();
    let mut index = Vec::new();
    for (arc, refiner) in refiners.iter().enumerate() {
        let (bench, kind, edge) = arcs[arc];
        let related = related_of(&benches[bench]);
        let refined = refiner.result()?;
        index.push(ArcIndex { pin: related.clone(), ..arc_index(kind, edge, &refined.tables[0]) });
        probes.extend(refined.probes.iter().map(|(x, y)| (arc, *x, *y)));
        let outside: Vec<&Miss> = refined.judged.iter().filter(|miss| over_bound(miss)).collect();
        summaries.push(ArcSummary {
            kind,
            related: related.clone(),
            edge,
            worst: worst(&refined.judged, &limits).cloned(),
            over_aim: refined.misses.len(),
            over_bound: outside.len(),
            written: outside.is_empty(),
        });
        let transition =
            if kind == ArcKind::ThreeStateDisable { Table::scalar(0.0) } else { refined.tables[1].clone() };
        delays.insert((kind, edge), refined.tables[0].clone());
        if outside.is_empty() {
            kept.insert((bench, kind, edge), (refined.tables[0].clone(), transition));
        } else {
            misses.extend(outside.into_iter().map(|miss| ArcMiss {
                kind,
                related: related.clone(),
                edge,
                miss: miss.clone(),
                source: Source::Probe,
            }));
        }
    }

    // each disable edge against the time its pull takes to move Z
    let disables = match spec_cell {
        CellSpec::Driver(_) => disable_summaries(&benches[0], corner, &pins[0], &levels, &delays, &helds)?,
        CellSpec::Gate(_) => Vec::new(),
    };

    // the direct-run check reads the cell back from its own Liberty, as any user would
    let mut checked = Checked::default();
    if !kept.is_empty() {
        let cell = cell_of(spec_cell, &benches, &pins, area, &kept);
        let library = format!("zone_drift_check_{}", corner.name);
        let text = writer::merge(
            &writer::header(&library, header, corner, &context.spec.disable, "direct-run check of one cell"),
            &writer::templates(&cell),
            &[],
            &[writer::cell(&cell, header)?],
        );
        let path = work_folder(context.build, corner, &name, "check.lib");
        let read = reader::parse(&text, &path)
            .map_err(|error| format!("{} {}: the cell does not read back: {}", name, corner.name, error))?;
        let folder = |cell: &str, corner: &str| job::work_root(context.build).join(corner).join(cell).join("check");
        // the check sizes its steps from the same on-resistance as the grid, so both run the same decks
        let measured: BTreeMap<(String, Edge), f64> = benches
            .iter()
            .zip(&pins)
            .flat_map(|(driver, bench_pins)| {
                [Edge::Rise, Edge::Fall].map(|edge| ((driver.bench_name(), edge), bench_pins.resistance.of(edge)))
            })
            .collect();
        checked = direct::compare_library(&read, context.spec, header, &measured, &folder, context.pool, context.setup);
        if !checked.errors.is_empty() {
            return Err(format!("{} {}: direct-run check: {}", name, corner.name, checked.errors.join("; ")));
        }
        ran.cpu += checked.cpu;
        ran.load_cpu += checked.load_cpu;
        ran.processes += checked.jobs;
        ran.simulated += checked.simulated;
        for comparison in checked.comparisons.iter().filter(|comparison| !comparison.passes()) {
            let bench = bench_of(&benches, &comparison.related);
            let related = related_of(&benches[bench]);
            kept.remove(&(bench, comparison.kind, comparison.edge));
            misses.push(direct_miss(comparison, related.clone()));
            if let Some(summary) = summaries.iter_mut().find(|summary| {
                summary.kind == comparison.kind && summary.edge == comparison.edge && summary.related == related
            }) {
                summary.over_bound += 1;
                summary.written = false;
            }
        }
    }
    let cell = cell_of(spec_cell, &benches, &pins, area, &kept);

    let marked = mark_points(points, &probes, &arcs);
    let mut roles = Roles { direct: checked.simulated, ..Roles::default() };
    for ((role, _, _), _) in marked.iter().zip(&ran.fresh).filter(|(_, &fresh)| fresh) {
        match role.as_str() {
            "pins" => roles.pins += 1,
            "probe" => roles.probes += 1,
            _ => roles.grid += 1,
        }
    }
    let inputs = match spec_cell {
        CellSpec::Driver(_) => Vec::new(),
        CellSpec::Gate(_) => benches.iter().map(|driver| driver.input.clone()).zip(pins.iter().cloned()).collect(),
    };

    Ok(Characterised {
        cell,
        pins: pins[0].clone(),
        inputs,
        disable: disables,
        misses,
        arcs: summaries,
        checked,
        points: marked.into_iter().map(|(role, bench, outcome)| (role, related_of(&benches[bench]), outcome)).collect(),
        index,
        jobs: ran.processes,
        simulated: ran.simulated,
        roles,
        cpu: ran.cpu,
        load_cpu: ran.load_cpu,
    })
}

/// The bench of a cell whose arcs a related pin names: a driver's one, or the gate input's own.
fn bench_of(benches: &[Driver], related: &str) -> usize {
    benches.iter().position(|driver| driver.gate.is_some() && driver.input == related).unwrap_or(0)
}

/// The Liberty cell of the kept arc edges: a driver's, or a gate's with one timing group an input.
fn cell_of(
    spec_cell: CellSpec,
    benches: &[Driver],
    pins: &[Pins],
    area: f64,
    kept: &BTreeMap<(usize, ArcKind, Edge), (Table, Table)>,
) -> writer::Cell {
    let of_bench = |bench: usize| -> BTreeMap<(ArcKind, Edge), (Table, Table)> {
        kept.iter()
            .filter(|((owner, _, _), _)| *owner == bench)
            .map(|((_, kind, edge), tables)| ((*kind, *edge), tables.clone()))
            .collect()
    };
    let gate = match spec_cell {
        CellSpec::Driver(_) => {
            return cell_group(&benches[0], &pins[0], area, timing_groups(&benches[0], &of_bench(0)))
        }
        CellSpec::Gate(gate) => gate,
    };
    let mut cell_pins: Vec<writer::Pin> = benches
        .iter()
        .zip(pins)
        .map(|(driver, bench_pins)| writer::Pin {
            name: driver.input.clone(),
            direction: writer::Direction::Input,
            capacitance: Some(writer::PinCapacitance { rise: bench_pins.input.rise, fall: bench_pins.input.fall }),
            function: None,
            three_state: None,
            timing: Vec::new(),
        })
        .collect();
    cell_pins.push(writer::Pin {
        name: crate::common::GATE_OUTPUT.to_string(),
        direction: writer::Direction::Output,
        capacitance: None,
        function: Some(gate.function.clone()),
        three_state: None,
        timing: (0..benches.len()).flat_map(|bench| timing_groups(&benches[bench], &of_bench(bench))).collect(),
    });
    writer::Cell { name: gate.name.clone(), area, pins: cell_pins }
}

/// The hand check and table range of each disable edge, which fails the cell where its delay lies
/// off the time that its pull takes to move Z.
fn disable_summaries(
    driver: &Driver,
    corner: &Corner,
    pins: &Pins,
    levels: &Levels,
    delays: &BTreeMap<(ArcKind, Edge), Table>,
    helds: &BTreeMap<Edge, disable::Held>,
) -> Result<Vec<DisableSummary>, String> {
    let mut disables = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let table = &delays[&(ArcKind::ThreeStateDisable, edge)];
        let held = *helds
            .get(&edge)
            .ok_or_else(|| format!("{} {}: no disable {} point was run", driver.name, corner.name, edge))?;
        let resistance = pins.resistance.of(disable::holding(edge));
        let hand = disable::hand_check(table, &held, resistance, levels.change)
            .map_err(|error| format!("{} {}: disable {} hand check: {}", driver.name, corner.name, edge, error))?;
        if !hand.passes() {
            return Err(format!(
                "{} {}: disable {} delay {:.1} ps at {} ns and {} fF lies {:.1} % from the {:.1} ps that its pull of {:.0} ohm gives, over {} %",
                driver.name,
                corner.name,
                edge,
                hand.table * 1e12,
                hand.transition * 1e9,
                hand.load * 1e15,
                hand.error_pct(),
                hand.predicted * 1e12,
                held.pull,
                disable::HAND_PCT
            ));
        }
        let values = table.values.iter().flatten().copied();
        let range = values
            .clone()
            .fold((f64::INFINITY, f64::NEG_INFINITY), |(least, most), value| (least.min(value), most.max(value)));
        disables.push(DisableSummary { edge, held, range, hand });
    }
    Ok(disables)
}

/// Each point with its role: pins, grid or probe.
fn mark_points(
    points: Vec<(String, usize, Outcome)>,
    probes: &[(usize, f64, f64)],
    arcs: &[(usize, ArcKind, Edge)],
) -> Vec<(String, usize, Outcome)> {
    let mut marked = Vec::new();
    for (role, bench, outcome) in points {
        let probe = matches!(outcome.point.kind, Kind::Arc(_))
            && probes.iter().any(|(arc, x, y)| {
                let (owner, kind, edge) = arcs[*arc];
                owner == bench
                    && outcome.point.kind == Kind::Arc(kind)
                    && outcome.point.edge == edge
                    && key(*x, *y) == key(outcome.point.transition, outcome.point.load)
            });
        let role = if probe {
            "probe".to_string()
        } else if role == "pins" {
            role
        } else {
            "grid".to_string()
        };
        marked.push((role, bench, outcome));
    }
    marked
}

/// Final index of one arc edge of a cell and corner, whether the edge was written or left out.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArcIndex {
    pub kind: String,
    /// a gate's related pin; a driver's arcs name none
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub pin: Option<String>,
    pub edge: String,
    /// s
    pub index_1: Vec<f64>,
    /// load index (F)
    pub index_2: Vec<f64>,
}

fn arc_index(kind: ArcKind, edge: Edge, table: &Table) -> ArcIndex {
    ArcIndex {
        kind: kind.name().to_string(),
        pin: None,
        edge: edge.name().to_string(),
        index_1: table.index_1.clone(),
        index_2: table.index_2.clone(),
    }
}

/// Least points of a piece of a frozen run, about three model loads of transient work.
const FROZEN_PIECE: usize = 150;

/// Where the points of a frozen run lie: the spec's start grid, or the final index of each arc
/// edge of an earlier run, whose load index is taken as it stands.
#[derive(Debug, Clone)]
pub enum Frozen {
    Start { transition_ns: Vec<f64>, load_pf: Vec<f64> },
    Index(Vec<ArcIndex>),
}

/// A cell and corner on a frozen grid: the pins job, then every grid point of the six arc edges,
/// with no refinement and no direct-run check.
#[derive(Debug, Clone)]
pub struct FrozenRun {
    pub pins: Pins,
    pub index: Vec<ArcIndex>,
    pub outcomes: Vec<Outcome>,
    pub jobs: usize,
    pub simulated: usize,
    pub cpu: f64,
}

pub fn characterise_frozen(
    setting: &Setting,
    driver: &Driver,
    corner: &Corner,
    levels: &Levels,
    pull_ratio: f64,
    frozen: &Frozen,
) -> Result<FrozenRun, String> {
    let (pins, pins_ran) = measure_pins_with(setting, corner, driver, levels)?;
    let index: Vec<ArcIndex> = match frozen {
        Frozen::Start { transition_ns, load_pf } => {
            let index_1: Vec<f64> = transition_ns.iter().map(|ns| ns * 1e-9).collect();
            ARCS.iter()
                .map(|(kind, edge)| {
                    arc_index(
                        *kind,
                        *edge,
                        &Table {
                            index_1: index_1.clone(),
                            index_2: bench::load_index(&pins, *edge, load_pf),
                            values: Vec::new(),
                        },
                    )
                })
                .collect()
        }
        Frozen::Index(index) => {
            for (kind, edge) in ARCS {
                let found = index.iter().filter(|arc| arc.kind == kind.name() && arc.edge == edge.name()).count();
                if found != 1 {
                    return Err(format!(
                        "{} {}: the index holds {} {} {} arc edges, not one",
                        driver.name,
                        corner.name,
                        found,
                        kind.name(),
                        edge
                    ));
                }
            }
            index.clone()
        }
    };

    let mut batch = Vec::new();
    for arc in &index {
        let kind = ArcKind::from_name(&arc.kind).ok_or_else(|| format!("{}: no arc kind {}", driver.name, arc.kind))?;
        let edge = Edge::from_name(&arc.edge).ok_or_else(|| format!("{}: no edge {}", driver.name, arc.edge))?;
        for &x in &arc.index_1 {
            for &y in &arc.index_2 {
                batch.push(
                    render::arc_point(&pins, kind, edge, x, y, pull_ratio)
                        .map_err(|error| format!("{} {}: {}", driver.name, corner.name, error))?,
                );
            }
        }
    }

    // one job of a few hundred points would run on one core while the others idle, so the
    // points are dealt to pieces of at least FROZEN_PIECE points, one per worker at most
    let pieces = batch.len().div_ceil(FROZEN_PIECE).clamp(1, setting.pool.workers());
    let dealt = pool::deal(batch.len(), pieces);
    let timer = Timer::start();
    let count = batch.len();
    let results: Vec<Result<Ran, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = dealt
            .iter()
            .enumerate()
            .map(|(piece, indices)| {
                let points: Vec<Point> = indices.iter().map(|&index| batch[index]).collect();
                let pins = &pins;
                scope.spawn(move || {
                    let job = Job {
                        label: format!("{} {} frozen {}", driver.name, corner.name, piece),
                        folder: work_folder(setting.build, corner, &driver.name, &format!("frozen{}", piece)),
                        setup: &setting.setup,
                        templates: setting.templates,
                        corner,
                        driver,
                        levels,
                        resistances: points.iter().map(|point| resistance::point_resistance(pins, point)).collect(),
                        points,
                        lenient: false,
                        finished: None,
                    };
                    setting.pool.run(job, Role::Work)
                })
            })
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().unwrap_or_else(|_| Err("a frozen job panicked".to_string())))
            .collect()
    });
    let mut ran = Ran::default();
    let mut placed: Vec<Option<Outcome>> = vec![None; count];
    for (indices, result) in dealt.iter().zip(results) {
        let piece = result?;
        ran.add_cost(&piece);
        for (&index, outcome) in indices.iter().zip(piece.outcomes) {
            placed[index] = Some(outcome);
        }
    }
    ran.outcomes = placed
        .into_iter()
        .map(|outcome| {
            outcome
                .ok_or_else(|| format!("{} {}: a frozen point came back without its outcome", driver.name, corner.name))
        })
        .collect::<Result<_, _>>()?;
    setting.pool.progress(&format!(
        "{} {} frozen: {} points in {} pieces, {:.1} s, {:.1} CPU s",
        driver.name,
        corner.name,
        count,
        pieces,
        timer.seconds(),
        ran.cpu
    ));
    for outcome in ran.outcomes.iter().filter(|outcome| outcome.point.kind == Kind::Arc(ArcKind::ThreeStateDisable)) {
        disable::held(outcome, resistance::point_resistance(&pins, &outcome.point), levels.change)
            .map_err(|error| format!("{} {}: {}", driver.name, corner.name, error))?;
    }
    Ok(FrozenRun {
        pins,
        index,
        outcomes: ran.outcomes,
        jobs: pins_ran.processes + ran.processes,
        simulated: pins_ran.simulated + ran.simulated,
        cpu: pins_ran.cpu + ran.cpu,
    })
}

pub fn sense_of(driver: &Driver, kind: ArcKind) -> Sense {
    kind.sense(driver.inverting, driver.enable_level)
}

/// Every simulated point of a cell, for later checks that must use other points.
pub fn points_csv(cell: &str, corner: &Corner, points: &[(String, Option<String>, Outcome)]) -> String {
    let mut text = String::from(
        "cell,corner,role,kind,edge,transition_ns,load_pf,applied_pf,pull_kohm,delay_ns,transition_out_ns,charge_fc\n",
    );
    for (role, related, outcome) in points {
        let point = &outcome.point;
        let kind = match (point.kind, related) {
            (Kind::Arc(arc), Some(pin)) => format!("{}/{}", arc.name(), pin),
            (Kind::PinCapacitance { pin: Pin::Input, side }, Some(pin)) => {
                format!("{}_capacitance_side{}", pin, u8::from(side))
            }
            (Kind::Resistance, Some(pin)) => format!("resistance/{}", pin),
            _ => String::new(),
        };
        let kind = if !kind.is_empty() {
            kind
        } else {
            match point.kind {
                Kind::Arc(arc) => arc.name().to_string(),
                Kind::PinCapacitance { pin: Pin::Input, side } => format!("input_capacitance_side{}", u8::from(side)),
                Kind::PinCapacitance { pin: Pin::Enable, side } => format!("enable_capacitance_side{}", u8::from(side)),
                Kind::ZCapacitance { side } => format!("z_capacitance_side{}", u8::from(side)),
                Kind::Resistance => "resistance".to_string(),
            }
        };
        let value =
            |name: &str, scale: f64| outcome.values.get(name).map_or(String::new(), |v| format!("{:.7e}", v * scale));
        let _ = writeln!(
            text,
            "{},{},{},{},{},{:.7e},{:.7e},{:.7e},{:.7e},{},{},{}",
            cell,
            corner.name,
            role,
            kind,
            point.edge,
            point.transition * 1e9,
            point.load * 1e12,
            point.applied * 1e12,
            point.pull * 1e-3,
            value("zd_delay", 1e9),
            value("zd_slew", 1e9),
            value("zd_q", 1e15)
        );
    }
    text
}

#[cfg(test)]
mod tests {

    use super::*;
    use crate::simulate::bench::GateSide;

    fn judged(table_ps: f64, probe_ps: f64) -> Miss {
        let error = (probe_ps - table_ps).abs() * 1e-12;
        Miss {
            quantity: 0,
            x: 0.1e-9,
            y: 5e-15,
            table: table_ps * 1e-12,
            probe: probe_ps * 1e-12,
            error_pct: 100.0 * (probe_ps - table_ps).abs() / probe_ps.abs(),
            error_abs: error,
        }
    }

    fn own_gate(name: &str, function: &str) -> spec::Gate {
        let expression = crate::function::parse(function).unwrap();
        let inputs = crate::function::sensitise(&expression, &expression.pins()).unwrap();
        spec::Gate {
            name: name.to_string(),
            netlist: Path::new(env!("CARGO_MANIFEST_DIR")).join("cells").join(format!("{name}.spice")),
            function: function.to_string(),
            inputs,
            class: "gate2".to_string(),
            area: spec::Area::Devices,
        }
    }

    #[test]
    fn each_input_of_a_gate_gets_a_bench_with_the_other_at_its_sensitising_level() {
        let nand = own_gate("zd_nand2_2", "!(A&B)");
        let benches = benches_of(CellSpec::Gate(&nand)).unwrap();
        let found: Vec<(&str, &str, Level, bool)> = benches
            .iter()
            .map(|bench| (bench.input.as_str(), bench.enable.as_str(), bench.enable_level, bench.inverting))
            .collect();
        assert_eq!(found, vec![("A", "B", Level::High, true), ("B", "A", Level::High, true)]);
        assert!(benches.iter().all(|bench| bench.gate == Some(GateSide { forced: Some(true) })));
        assert_eq!(benches[1].instance().unwrap(), "xdut en a vgnd vgnd vpwr vpwr z zd_nand2_2");

        let nor = own_gate("zd_nor2_2", "!(A|B)");
        let benches = benches_of(CellSpec::Gate(&nor)).unwrap();
        assert!(benches.iter().all(|bench| bench.enable_level == Level::Low));
        assert!(benches.iter().all(|bench| bench.gate == Some(GateSide { forced: Some(false) })));

        let inverter = own_gate("zd_rx_inv", "!A");
        let benches = benches_of(CellSpec::Gate(&inverter)).unwrap();
        assert_eq!((benches.len(), benches[0].enable.as_str()), (1, ""));
        assert_eq!(arcs_of(&benches[0]), &ARCS[..2]);
        assert_eq!(related_of(&benches[0]), Some("A".to_string()));
    }

    #[test]
    fn a_related_pin_finds_its_own_bench() {
        let nand = own_gate("zd_nand2_2", "!(A&B)");
        let benches = benches_of(CellSpec::Gate(&nand)).unwrap();
        assert_eq!((bench_of(&benches, "A"), bench_of(&benches, "B")), (0, 1));
        let reversed: Vec<Driver> = benches.iter().rev().cloned().collect();
        assert_eq!((bench_of(&reversed, "A"), bench_of(&reversed, "B")), (1, 0));
        // a driver's arcs all belong to its one bench, whichever pin relates them
        let driver = vec![bench::test_driver()];
        assert_eq!((bench_of(&driver, "A"), bench_of(&driver, "TE_B")), (0, 0));
        assert_eq!((arcs_of(&driver[0]).len(), related_of(&driver[0])), (6, None));
    }

    #[test]
    fn bound_is_five_percent_or_two_picoseconds() {
        // 5 % of 100 ps
        assert!(!over_bound(&judged(104.99, 100.0)));
        assert!(over_bound(&judged(105.01, 100.0)));
        assert!(!over_bound(&judged(95.01, 100.0)));
        assert!(over_bound(&judged(94.99, 100.0)));
        // 2 ps where 5 % is less
        assert!(!over_bound(&judged(11.99, 10.0)));
        assert!(over_bound(&judged(12.01, 10.0)));
        assert!(!over_bound(&judged(-11.99, -10.0)));
        assert!(over_bound(&judged(-12.01, -10.0)));
    }

    #[test]
    fn refinement_jobs_are_named_by_their_batch() {
        let corner = Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), temp: 25.0, vdd: 1.8 };
        let label = batch_label("sky130_fd_sc_hd__einvp_1", &corner, 5);
        assert_eq!(label, "sky130_fd_sc_hd__einvp_1 tt_025C_1v80 batch 5");
        assert!(!label.contains("round"), "{}", label);
    }

    #[test]
    fn worst_probe_is_the_largest_error_over_the_aim_in_either_order() {
        let limits = Limits::project();
        // 3 % of 100 ps is 1.5 times its tolerance; 1.2 ps on 10 ps is 1.5 times 0.8 ps, plus a little
        let large = judged(103.0, 100.0);
        let small_but_worse = judged(11.25, 10.0);
        for order in [vec![large.clone(), small_but_worse.clone()], vec![small_but_worse.clone(), large.clone()]] {
            assert_eq!(worst(&order, &limits), Some(&small_but_worse));
        }
        assert_eq!(worst(&[], &limits), None);
    }
}
