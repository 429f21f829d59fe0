use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::bench::{self, Driver, Kind, Levels, Pin, Point};
use crate::common::{ArcKind, Corner, Edge, KitHeader, Level, Sense};
use crate::job::{self, Outcome, Setup, Timer};
use crate::liberty;
use crate::netlist;
use crate::spec;
use crate::table::{Limits, Miss, Refiner};

pub const ARCS: [(ArcKind, Edge); 4] = [
    (ArcKind::Combinational, Edge::Rise),
    (ArcKind::Combinational, Edge::Fall),
    (ArcKind::ThreeStateEnable, Edge::Rise),
    (ArcKind::ThreeStateEnable, Edge::Fall),
];

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RiseFall {
    pub rise: f64,
    pub fall: f64,
}

impl RiseFall {
    pub fn of(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.rise,
            Edge::Fall => self.fall,
        }
    }

    pub fn larger(&self) -> f64 {
        self.rise.max(self.fall)
    }
}

/// Pin capacitances (F) and on-resistance (ohm) of one cell and corner.
#[derive(Debug, Clone)]
pub struct Pins {
    pub input: RiseFall,
    pub enable: RiseFall,
    pub z: RiseFall,
    /// rise is the pull-up
    pub resistance: RiseFall,
}

#[derive(Debug, Clone)]
pub struct ArcMiss {
    pub kind: ArcKind,
    pub edge: Edge,
    pub miss: Miss,
}

#[derive(Debug, Clone)]
pub struct Characterised {
    pub cell: liberty::Cell,
    pub pins: Pins,
    pub misses: Vec<ArcMiss>,
    pub points: Vec<(String, Outcome)>,
    pub jobs: usize,
    pub simulated: usize,
}

pub struct Context<'a> {
    pub spec: &'a spec::Spec,
    pub header: &'a KitHeader,
    pub build: &'a Path,
    pub progress: &'a (dyn Fn(&str) + Sync),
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
    })
}

fn work_folder(build: &Path, corner: &Corner, cell: &str, job: &str) -> PathBuf {
    build.join("work").join(&corner.name).join(cell).join(job)
}

fn charge(outcome: &Outcome) -> Result<f64, String> {
    outcome.values.get("zd_q").copied().ok_or_else(|| format!("{}: no charge measured", outcome.point.label()))
}

/// Charge over swing, with the sign that the source must see for the edge.
pub fn capacitance_of(outcome: &Outcome, vdd: f64) -> Result<f64, String> {
    let q = charge(outcome)?;
    let sign = match outcome.point.edge {
        Edge::Rise => -1.0,
        Edge::Fall => 1.0,
    };
    if q * sign <= 0.0 {
        return Err(format!("{}: charge {} C has the wrong sign for the edge", outcome.point.label(), q));
    }
    Ok(q.abs() / vdd)
}

pub fn measure_pins(context: &Context, corner: &Corner, driver: &Driver, levels: &Levels) -> Result<(Pins, Vec<Outcome>), String> {
    let mut points = Vec::new();
    let edges = [Edge::Rise, Edge::Fall];
    for pin in [Pin::Input, Pin::Enable] {
        for side in [false, true] {
            for edge in edges {
                points.push(Point {
                    kind: Kind::PinCapacitance { pin, side },
                    edge,
                    transition: bench::CAPACITANCE_RAMP,
                    load: 0.0,
                    applied: 0.5e-15,
                });
            }
        }
    }
    for side in [false, true] {
        for edge in edges {
            points.push(Point { kind: Kind::ZCapacitance { side }, edge, transition: bench::CAPACITANCE_RAMP, load: 0.0, applied: 0.0 });
        }
    }
    for edge in edges {
        points.push(Point { kind: Kind::Resistance, edge, transition: bench::RESISTANCE_SWEEP, load: 0.0, applied: 0.0 });
    }

    let timer = Timer::start();
    let folder = work_folder(context.build, corner, &driver.name, "pins");
    let setup = Setup { models: context.spec.kit.models.clone(), options: context.spec.options.clone() };
    let outcomes = job::run(&folder, &setup, corner, driver, levels, &points, &|_| 0.0)?;
    (context.progress)(&format!("{} {} pins: {} points, {:.1} s", driver.name, corner.name, points.len(), timer.seconds()));

    let vdd = levels.vdd;
    let mean = |select: &dyn Fn(&Outcome) -> bool| -> Result<f64, String> {
        let chosen: Vec<&Outcome> = outcomes.iter().filter(|outcome| select(outcome)).collect();
        if chosen.is_empty() {
            return Err("no capacitance point was run".to_string());
        }
        let mut sum = 0.0;
        for outcome in &chosen {
            sum += capacitance_of(outcome, vdd)?;
        }
        Ok(sum / chosen.len() as f64)
    };
    let pin_pair = |pin: Pin| -> Result<RiseFall, String> {
        Ok(RiseFall {
            rise: mean(&|outcome| matches!(outcome.point.kind, Kind::PinCapacitance { pin: p, .. } if p == pin) && outcome.point.edge == Edge::Rise)?,
            fall: mean(&|outcome| matches!(outcome.point.kind, Kind::PinCapacitance { pin: p, .. } if p == pin) && outcome.point.edge == Edge::Fall)?,
        })
    };
    let z = RiseFall {
        rise: mean(&|outcome| matches!(outcome.point.kind, Kind::ZCapacitance { .. }) && outcome.point.edge == Edge::Rise)?,
        fall: mean(&|outcome| matches!(outcome.point.kind, Kind::ZCapacitance { .. }) && outcome.point.edge == Edge::Fall)?,
    };

    // mean distance from the rail over the sweep is 0.1 vdd
    let mut resistance = RiseFall { rise: 0.0, fall: 0.0 };
    for outcome in outcomes.iter().filter(|outcome| outcome.point.kind == Kind::Resistance) {
        let q = charge(outcome)?;
        let sign = match outcome.point.edge {
            Edge::Rise => 1.0,
            Edge::Fall => -1.0,
        };
        if q * sign <= 0.0 {
            return Err(format!("{} {}: on-resistance sweep drew charge {} C of the wrong sign", driver.name, outcome.point.label(), q));
        }
        let ohms = 0.1 * vdd * outcome.point.transition / q.abs();
        match outcome.point.edge {
            Edge::Rise => resistance.rise = ohms,
            Edge::Fall => resistance.fall = ohms,
        }
    }

    let pins = Pins { input: pin_pair(Pin::Input)?, enable: pin_pair(Pin::Enable)?, z, resistance };
    Ok((pins, outcomes))
}

/// External load placed on Z for a load index: Z's own capacitance for the edge is taken out,
/// because OpenSTA adds it to the net.
pub fn applied_load(pins: &Pins, edge: Edge, index: f64) -> Result<f64, String> {
    let applied = index - pins.z.of(edge);
    if applied < 0.0 {
        return Err(format!("load index {} F lies below Z's own {} capacitance {} F", index, edge, pins.z.of(edge)));
    }
    Ok(applied)
}

fn key(x: f64, y: f64) -> (u64, u64) {
    (x.to_bits(), y.to_bits())
}

pub fn characterise(context: &Context, spec_driver: &spec::Driver, corner: &Corner) -> Result<Characterised, String> {
    let driver = driver_of(spec_driver)?;
    let levels = Levels::new(corner, context.header);
    let setup = Setup { models: context.spec.kit.models.clone(), options: context.spec.options.clone() };
    let area = netlist::read_lef_area(&context.spec.kit.lef, &driver.name)?;

    let (pins, pin_outcomes) = measure_pins(context, corner, &driver, &levels)?;
    let mut jobs = 1;
    let mut simulated = pin_outcomes.len();
    let mut points: Vec<(String, Outcome)> = pin_outcomes.into_iter().map(|outcome| ("pins".to_string(), outcome)).collect();

    // the first load index lies the spec's first entry above the larger Z capacitance
    let grid = context.spec.grid(spec_driver);
    let index_1: Vec<f64> = grid.transition_ns.iter().map(|ns| ns * 1e-9).collect();
    let index_2: Vec<f64> = grid.load_pf.iter().map(|pf| pins.z.larger() + pf * 1e-12).collect();

    let mut refiners: Vec<Refiner> = ARCS.iter().map(|_| Refiner::new(index_1.clone(), index_2.clone(), 2, Limits::project())).collect();
    let mut round = 0;
    while refiners.iter().any(|refiner| !refiner.finished()) {
        let mut batch: Vec<Point> = Vec::new();
        let mut owners: Vec<(usize, f64, f64)> = Vec::new();
        for (arc, refiner) in refiners.iter().enumerate() {
            if refiner.finished() {
                continue;
            }
            let (kind, edge) = ARCS[arc];
            for (x, y) in refiner.wanted() {
                let applied = applied_load(&pins, edge, y).map_err(|error| format!("{} {}: {}", driver.name, corner.name, error))?;
                batch.push(Point { kind: Kind::Arc(kind), edge, transition: x, load: y, applied });
                owners.push((arc, x, y));
            }
        }

        let timer = Timer::start();
        let folder = work_folder(context.build, corner, &driver.name, &format!("round{}", round));
        let resistance = |point: &Point| pins.resistance.of(point.edge);
        let outcomes = job::run(&folder, &setup, corner, &driver, &levels, &batch, &resistance)?;
        jobs += usize::from(!batch.is_empty());
        simulated += outcomes.len();
        (context.progress)(&format!("{} {} round {}: {} points, {:.1} s", driver.name, corner.name, round, batch.len(), timer.seconds()));

        for ((arc, x, y), outcome) in owners.into_iter().zip(outcomes) {
            let delay = outcome.values["zd_delay"];
            let transition = outcome.values["zd_slew"] / context.header.slew_derate_from_library;
            refiners[arc].supply(x, y, vec![delay, transition])?;
            points.push((format!("round{}", round), outcome));
        }
        for refiner in refiners.iter_mut().filter(|refiner| !refiner.finished()) {
            refiner.advance()?;
        }
        round += 1;
    }

    // build the cell, leaving out arcs whose tables still miss
    let mut misses = Vec::new();
    let mut timing: BTreeMap<ArcKind, liberty::Timing> = BTreeMap::new();
    let mut probes: Vec<(usize, f64, f64)> = Vec::new();
    for (arc, refiner) in refiners.iter().enumerate() {
        let (kind, edge) = ARCS[arc];
        let refined = refiner.result()?;
        probes.extend(refined.probes.iter().map(|(x, y)| (arc, *x, *y)));
        if !refined.misses.is_empty() {
            misses.extend(refined.misses.iter().map(|miss| ArcMiss { kind, edge, miss: miss.clone() }));
            continue;
        }
        let entry = timing.entry(kind).or_insert_with(|| liberty::Timing {
            related_pin: match kind {
                ArcKind::Combinational => driver.input.clone(),
                ArcKind::ThreeStateEnable => driver.enable.clone(),
            },
            sense: sense_of(&driver, kind),
            kind,
            cell_rise: None,
            cell_fall: None,
            rise_transition: None,
            fall_transition: None,
        });
        let (delay, transition) = (refined.tables[0].clone(), refined.tables[1].clone());
        match edge {
            Edge::Rise => {
                entry.cell_rise = Some(delay);
                entry.rise_transition = Some(transition);
            }
            Edge::Fall => {
                entry.cell_fall = Some(delay);
                entry.fall_transition = Some(transition);
            }
        }
    }

    // a timing group keeps the edges whose tables met the refinement bound
    let groups: Vec<liberty::Timing> = timing.into_values().collect();

    let cell = liberty::Cell {
        name: driver.name.clone(),
        area,
        pins: vec![
            liberty::Pin {
                name: driver.input.clone(),
                direction: liberty::Direction::Input,
                capacitance: Some(liberty::PinCapacitance { rise: pins.input.rise, fall: pins.input.fall }),
                function: None,
                three_state: None,
                timing: Vec::new(),
            },
            liberty::Pin {
                name: driver.enable.clone(),
                direction: liberty::Direction::Input,
                capacitance: Some(liberty::PinCapacitance { rise: pins.enable.rise, fall: pins.enable.fall }),
                function: None,
                three_state: None,
                timing: Vec::new(),
            },
            liberty::Pin {
                name: "Z".to_string(),
                direction: liberty::Direction::Output,
                capacitance: Some(liberty::PinCapacitance { rise: pins.z.rise, fall: pins.z.fall }),
                function: Some(if driver.inverting { format!("(!{})", driver.input) } else { driver.input.clone() }),
                three_state: Some(match driver.enable_level {
                    Level::Low => driver.enable.clone(),
                    Level::High => format!("(!{})", driver.enable),
                }),
                timing: groups,
            },
        ],
    };

    let mut marked = Vec::new();
    for (role, outcome) in points {
        let probe = matches!(outcome.point.kind, Kind::Arc(_))
            && probes.iter().any(|(arc, x, y)| {
                let (kind, edge) = ARCS[*arc];
                outcome.point.kind == Kind::Arc(kind) && outcome.point.edge == edge && key(*x, *y) == key(outcome.point.transition, outcome.point.load)
            });
        let role = if probe { "probe".to_string() } else if role == "pins" { role } else { "grid".to_string() };
        marked.push((role, outcome));
    }

    Ok(Characterised { cell, pins, misses, points: marked, jobs, simulated })
}

pub fn sense_of(driver: &Driver, kind: ArcKind) -> Sense {
    match kind {
        ArcKind::Combinational if driver.inverting => Sense::NegativeUnate,
        ArcKind::Combinational => Sense::PositiveUnate,
        ArcKind::ThreeStateEnable if driver.enable_level == Level::High => Sense::PositiveUnate,
        ArcKind::ThreeStateEnable => Sense::NegativeUnate,
    }
}

/// Every simulated point of a cell, for later checks that must use other points.
pub fn points_csv(cell: &str, corner: &Corner, points: &[(String, Outcome)]) -> String {
    let mut text = String::from("cell,corner,role,kind,edge,transition_ns,load_pf,applied_pf,delay_ns,transition_out_ns,charge_fc\n");
    for (role, outcome) in points {
        let point = &outcome.point;
        let kind = match point.kind {
            Kind::Arc(arc) => arc.name().to_string(),
            Kind::PinCapacitance { pin: Pin::Input, side } => format!("input_capacitance_side{}", u8::from(side)),
            Kind::PinCapacitance { pin: Pin::Enable, side } => format!("enable_capacitance_side{}", u8::from(side)),
            Kind::ZCapacitance { side } => format!("z_capacitance_side{}", u8::from(side)),
            Kind::Resistance => "resistance".to_string(),
        };
        let value = |name: &str, scale: f64| outcome.values.get(name).map_or(String::new(), |v| format!("{:.7e}", v * scale));
        let _ = writeln!(
            text,
            "{},{},{},{},{},{:.7e},{:.7e},{:.7e},{},{},{}",
            cell,
            corner.name,
            role,
            kind,
            point.edge,
            point.transition * 1e9,
            point.load * 1e12,
            point.applied * 1e12,
            value("zd_delay", 1e9),
            value("zd_slew", 1e9),
            value("zd_q", 1e15)
        );
    }
    text
}
