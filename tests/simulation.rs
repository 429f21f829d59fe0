use std::path::{Path, PathBuf};

mod common;
use common::Bench;

use zone_drift::characterise::flow::{self as characterise, Context};
use zone_drift::common::{ArcKind, Edge, Level};
use zone_drift::netlist;
use zone_drift::simulate::bench::{self, Driver, Kind, Outcome, Pin, Point};
use zone_drift::simulate::deck::SHIPPED;
use zone_drift::simulate::job::{self, Job};
use zone_drift::simulate::kinds::capacitance;
use zone_drift::simulate::pool::Pool;

const CELL: &str = "sky130_fd_sc_hd__einvn_4";
const CORNER: &str = "tt_025C_1v80";

fn folder(test: &str) -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("simulation").join(test)
}

fn value(outcome: &Outcome, name: &str) -> f64 {
    outcome.values.get(name).copied().unwrap_or_else(|| panic!("{}: no {}", outcome.point.label(), name))
}

fn charge_over_swing(outcome: &Outcome) -> f64 {
    capacitance::capacitance_of(outcome).unwrap_or_else(|error| panic!("{}", error))
}

#[test]
fn enable_arc_counts_z_capacitance_once() {
    let bench = Bench::load("simulation/einvn_4.toml", CORNER);
    let levels = bench.levels();
    let driver = characterise::driver_of(bench.spec.driver(CELL).expect("einvn_4 in the spec"))
        .unwrap_or_else(|error| panic!("{}", error));
    let build = folder("load_convention");
    let progress = |line: &str| println!("{}", line);
    let pool = Pool::new(1, &progress).unwrap();
    let setup = bench.setup(&build);
    let context = Context { spec: &bench.spec, build: &build, pool: &pool, setup: &setup };

    // pins job
    let (pins, _) = characterise::measure_pins(&context, &bench.corner, &driver, &levels)
        .unwrap_or_else(|error| panic!("{}", error));
    let cz = pins.z.rise;
    assert!(cz > 0.0, "Z rise capacitance {} F", cz);

    // enable arc at two indices, then the naive load at the first
    let step = 10e-15;
    let (first, second) = (cz + step, cz + 2.0 * step);
    let arc = |load: f64, applied: f64| Point {
        kind: Kind::Arc(ArcKind::ThreeStateEnable),
        edge: Edge::Rise,
        transition: 100e-12,
        load,
        applied,
        pull: 0.0,
    };
    let convention =
        |index: f64| bench::applied_load(&pins, Edge::Rise, index).unwrap_or_else(|error| panic!("{}", error));
    let points = [arc(first, convention(first)), arc(second, convention(second)), arc(first, first)];
    let job = Job {
        label: "enable".to_string(),
        folder: build.join("enable"),
        setup: &setup,
        templates: &SHIPPED,
        corner: &bench.corner,
        driver: &driver,
        levels: &levels,
        points: points.to_vec(),
        resistances: points.iter().map(|point| pins.resistance.of(point.edge)).collect(),
        lenient: false,
        finished: None,
    };
    let outcomes = job::run(&job, &progress).unwrap_or_else(|error| panic!("{}", error)).outcomes;
    assert_eq!(outcomes.len(), 3);
    let d1 = value(&outcomes[0], "zd_delay");
    let d2 = value(&outcomes[1], "zd_delay");
    let naive = value(&outcomes[2], "zd_delay");

    // hand calculation
    let slope = (d2 - d1) / step;
    let shift = cz * slope;
    let hand = d1 + shift;
    println!(
        "{} {} enable Z rise, 100 ps: Cz {:.3} fF, d1 {:.3} ps, d2 {:.3} ps, slope {:.4} ps/fF, shift {:.3} ps, naive {:.3} ps, hand {:.3} ps, error {:.1} % of the shift",
        CELL,
        CORNER,
        cz * 1e15,
        d1 * 1e12,
        d2 * 1e12,
        slope * 1e-3,
        shift * 1e12,
        naive * 1e12,
        hand * 1e12,
        (naive - hand).abs() / shift * 100.0
    );

    assert!(slope > 0.0, "delay fell from {} s to {} s with 10 fF more load", d1, d2);
    assert!(shift > 2e-12, "shift {} s is too small to tell the conventions apart", shift);
    assert!((naive - hand).abs() <= 0.1 * shift, "naive delay {} s, hand figure {} s, shift {} s", naive, hand, shift);
}

fn ideal_driver(z_ff: f64, a_ff: f64) -> Driver {
    let name = format!("ideal_z{}f_a{}f", z_ff, a_ff).replace('.', "p");
    let text =
        format!(".subckt {} A TE_B VGND VNB VPB VPWR Z\ncz Z VGND {}f\nca A VGND {}f\n.ends\n", name, z_ff, a_ff);
    let subcircuit =
        netlist::subcircuit(&text, &name, Path::new("ideal.spice")).unwrap_or_else(|error| panic!("{}", error));
    Driver {
        name,
        input: "A".to_string(),
        enable: "TE_B".to_string(),
        enable_level: Level::Low,
        inverting: true,
        subcircuit,
        gate: None,
    }
}

/// The pins job's capacitance points on a driver made of two ideal capacitors, read back against their values.
fn ideal_reads_back(test: &str, z_ff: f64, a_ff: f64) {
    let bench = Bench::load("simulation/einvn_4.toml", CORNER);
    let levels = bench.levels();
    let driver = ideal_driver(z_ff, a_ff);

    let mut points = Vec::new();
    for side in [false, true] {
        for edge in [Edge::Rise, Edge::Fall] {
            points.push(Point {
                kind: Kind::ZCapacitance { side },
                edge,
                transition: bench::CAPACITANCE_RAMP,
                load: 0.0,
                applied: 0.0,
                pull: 0.0,
            });
            points.push(Point {
                kind: Kind::PinCapacitance { pin: Pin::Input, side },
                edge,
                transition: bench::CAPACITANCE_RAMP,
                load: 0.0,
                applied: 0.5e-15,
                pull: 0.0,
            });
        }
    }
    let setup = bench.setup(&folder(test));
    let job = Job {
        label: test.to_string(),
        folder: folder(test),
        setup: &setup,
        templates: &SHIPPED,
        corner: &bench.corner,
        driver: &driver,
        levels: &levels,
        resistances: vec![0.0; points.len()],
        points,
        lenient: false,
        finished: None,
    };
    let points = job.points.clone();
    let outcomes =
        job::run(&job, &|line: &str| println!("{}", line)).unwrap_or_else(|error| panic!("{}", error)).outcomes;
    assert_eq!(outcomes.len(), points.len());

    let mut failures = Vec::new();
    for outcome in &outcomes {
        let (pin, wanted) = match outcome.point.kind {
            Kind::ZCapacitance { .. } => ("Z", z_ff * 1e-15),
            Kind::PinCapacitance { pin: Pin::Input, .. } => ("A", a_ff * 1e-15),
            other => panic!("unexpected point kind {:?}", other),
        };
        let read = charge_over_swing(outcome);
        let error = (read - wanted) / wanted;
        println!(
            "{} {}: {} {:.4} fF for {} fF ({:+.3} %)",
            driver.name,
            outcome.point.label(),
            pin,
            read * 1e15,
            wanted * 1e15,
            error * 100.0
        );
        if error.abs() > 0.01 {
            failures.push(format!("{} on {}: {} F for {} F", outcome.point.label(), pin, read, wanted));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn ideal_capacitors_read_back() {
    ideal_reads_back("ideal_5f", 5.0, 3.0);
}

#[test]
fn second_ideal_value_reads_back() {
    ideal_reads_back("ideal_20f", 20.0, 12.0);
}
