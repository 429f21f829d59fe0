use std::path::{Path, PathBuf};

mod common;
use common::Bench;

use zone_drift::characterise::flow::{self as characterise, Context};
use zone_drift::common::{ArcKind, Edge};
use zone_drift::simulate::bench::{Kind, Outcome, Point};
use zone_drift::simulate::cache::{self, Cache, Entry};
use zone_drift::simulate::deck::SHIPPED;
use zone_drift::simulate::job::Job;
use zone_drift::simulate::kinds::disable;
use zone_drift::simulate::pool::{Pool, Role};

const CELL: &str = "sky130_fd_sc_hd__einvp_1";
const CORNER: &str = "ss_100C_1v60";

fn folder(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("disable").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn disable_point(edge: Edge, load: f64, applied: f64, pull: f64) -> Point {
    Point { kind: Kind::Arc(ArcKind::ThreeStateDisable), edge, transition: 0.1e-9, load, applied, pull }
}

/// einvp_1 at the slow corner pulls Z up through about 13 kohm, so a fixed 100 kohm pull leaves
/// Z more than 5 % of vdd below its rail, while 25 times the measured on-resistance holds it.
/// The device is stiffer near the rail than over the sweep, so the held level crosses 5 % between
/// 17 times (5.05 %) and 17.5 times (4.90 %) rather than at the divider's 19.
#[test]
fn derived_pull_holds_where_a_fixed_pull_fails() {
    let bench = Bench::load("disable/einvp_1.toml", CORNER);
    let levels = bench.levels();
    let driver = characterise::driver_of(bench.spec.driver(CELL).expect("einvp_1 in the spec"))
        .unwrap_or_else(|error| panic!("{}", error));
    let build = folder("hold");
    let progress = |line: &str| println!("{}", line);
    let pool = Pool::new(1, &progress).unwrap();
    let setup = bench.setup(&build);
    let context = Context { spec: &bench.spec, build: &build, pool: &pool, setup: &setup };
    let (pins, _) = characterise::measure_pins(&context, &bench.corner, &driver, &levels)
        .unwrap_or_else(|error| panic!("{}", error));
    let up = pins.resistance.of(Edge::Rise);
    let down = pins.resistance.of(Edge::Fall);
    println!("{} {}: pull-up {:.0} ohm, pull-down {:.0} ohm", CELL, CORNER, up, down);
    assert!(up > 10e3, "pull-up {} ohm", up);

    let load = pins.z.fall + 10e-15;
    let ratio = bench.spec.disable.pull_ratio;
    let points = [
        disable_point(Edge::Fall, load, 10e-15, 100e3),
        disable_point(Edge::Fall, load, 10e-15, disable::pull(up, 17.0)),
        disable_point(Edge::Fall, load, 10e-15, disable::pull(up, 17.5)),
        disable_point(Edge::Fall, load, 10e-15, disable::pull(up, ratio)),
        disable_point(Edge::Rise, pins.z.rise + 10e-15, 10e-15, disable::pull(down, ratio)),
    ];
    let resistances: Vec<f64> = points.iter().map(|point| pins.resistance.of(disable::holding(point.edge))).collect();
    let job = Job {
        label: "disable".to_string(),
        folder: build.join("disable"),
        setup: &setup,
        templates: &SHIPPED,
        corner: &bench.corner,
        driver: &driver,
        levels: &levels,
        points: points.to_vec(),
        resistances: resistances.clone(),
        lenient: false,
        finished: None,
    };
    let cache = Cache::open(
        &build.join("cache"),
        cache::shared_fields(&setup).unwrap(),
        Box::new(|line: &str| println!("{}", line)),
    )
    .unwrap();
    let cached = Pool::new(1, &progress).unwrap().with_cache(&cache);
    let outcomes: Vec<Outcome> = cached.run(job, Role::Work).unwrap_or_else(|error| panic!("{}", error)).outcomes;
    for (outcome, resistance) in outcomes.iter().zip(&resistances) {
        let held = disable::held(outcome, *resistance, levels.change);
        println!("{}: delay {:e} s, {:?}", outcome.point.label(), outcome.values["zd_delay"], held);
    }

    for (index, what) in [(0, "a fixed 100 kohm pull"), (1, "17 times the on-resistance")] {
        let error = disable::held(&outcomes[index], resistances[index], levels.change).expect_err(what);
        assert!(error.contains("outside 5 % of vdd"), "{}: {}", what, error);
    }
    for (outcome, resistance) in outcomes.iter().zip(&resistances).skip(2) {
        let held = disable::held(outcome, *resistance, levels.change).unwrap_or_else(|error| panic!("{}", error));
        assert!(held.distance() < 0.05 * held.vdd);
    }

    // the pull and the step are derived values of each stored point, beside its applied load
    let mut stored = 0;
    for shard in std::fs::read_dir(build.join("cache")).unwrap().flatten().filter(|shard| shard.file_name() != "tmp") {
        for file in std::fs::read_dir(shard.path()).unwrap().flatten() {
            let entry: Entry = serde_json::from_str(&std::fs::read_to_string(file.path()).unwrap()).unwrap();
            let (point, resistance) = points
                .iter()
                .zip(&resistances)
                .find(|(point, _)| point.label() == entry.label)
                .expect("an entry of the job");
            // serde_json reads a float back to within an ulp, not always to the bit
            let close = |name: &str, wanted: f64| {
                assert!(
                    (entry.derived[name] - wanted).abs() <= 1e-12 * wanted.abs(),
                    "{}: {} {} against {}",
                    entry.label,
                    name,
                    entry.derived[name],
                    wanted
                )
            };
            close("pull", point.pull);
            close("applied", point.applied);
            close("resistance", *resistance);
            close("step", disable::step(point.pull, point.load, levels.change));
            stored += 1;
        }
    }
    assert_eq!(stored, points.len());
}
