use std::path::{Path, PathBuf};

use zone_drift::characterise::flow::{self as characterise};
use zone_drift::common::{ArcKind, Edge};
use zone_drift::liberty::header;
use zone_drift::simulate::bench::{self, Driver, Kind, Levels, Outcome, Point};
use zone_drift::simulate::cache;
use zone_drift::simulate::deck::SHIPPED;
use zone_drift::simulate::job::{self, Job, Setup};
use zone_drift::simulate::key;
use zone_drift::simulate::pool::{Pool, Role};
use zone_drift::spec;

const CELL: &str = "sky130_fd_sc_hd__einvp_1";

fn folder(test: &str) -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("include").join(test)
}

/// The pins points and one arc point of each kind and edge, at loads and pulls fixed here.
fn sample(driver: &Driver) -> (Vec<Point>, Vec<f64>) {
    let mut points = bench::pins_points(driver);
    let mut resistances = vec![0.0; points.len()];
    for kind in [ArcKind::Combinational, ArcKind::ThreeStateEnable, ArcKind::ThreeStateDisable] {
        for edge in [Edge::Rise, Edge::Fall] {
            let pull = if kind == ArcKind::ThreeStateDisable { 150e3 } else { 0.0 };
            points.push(Point { kind: Kind::Arc(kind), edge, transition: 80e-12, load: 8e-15, applied: 6e-15, pull });
            resistances.push(6000.0);
        }
    }
    (points, resistances)
}

fn run(setup: &Setup, corner: &zone_drift::common::Corner, levels: &Levels, test: &str) -> Vec<Outcome> {
    let spec = spec::read(Path::new(env!("CARGO_MANIFEST_DIR")).join("spec/ci.toml").as_path()).unwrap();
    let driver = characterise::driver_of(spec.driver(CELL).unwrap()).unwrap();
    let (points, resistances) = sample(&driver);
    let job = Job {
        label: test.to_string(),
        folder: folder(test),
        setup,
        templates: &SHIPPED,
        corner,
        driver: &driver,
        levels,
        points,
        resistances,
        lenient: false,
        finished: None,
    };
    job::run(&job, &|_| {}).unwrap_or_else(|error| panic!("{}", error)).outcomes
}

/// Every printed value of the sample through the generated include equals the one through the
/// whole library, at each corner of the CI sample.
#[test]
fn the_include_prints_what_the_whole_library_prints() {
    let spec = spec::read(Path::new(env!("CARGO_MANIFEST_DIR")).join("spec/ci.toml").as_path()).unwrap();
    let build = folder("build");
    let reduced = characterise::setup_of(&spec, &build).unwrap();
    let full = Setup::full(spec.kit.models.clone(), spec.options.clone());
    assert_eq!(spec.corners.len(), 5);
    std::thread::scope(|scope| {
        for corner in &spec.corners {
            let (reduced, full) = (&reduced, &full);
            let kit = header::read(spec.header_of(&corner.name)).unwrap();
            scope.spawn(move || {
                let levels = Levels::new(corner, &kit);
                let through_include = run(reduced, corner, &levels, &format!("{}_include", corner.name));
                let through_library = run(full, corner, &levels, &format!("{}_library", corner.name));
                assert_eq!(through_include.len(), 20);
                for (one, other) in through_include.iter().zip(&through_library) {
                    assert!(!one.values.is_empty());
                    assert_eq!(one.values, other.values, "{} {}", corner.name, one.point.label());
                    assert!(one.failed.is_empty() && other.failed.is_empty());
                }
            });
        }
    });
}

/// The include's header names the generated file, and the whole library's names the section.
#[test]
fn each_setup_loads_the_models_its_own_way() {
    let spec = spec::read(Path::new(env!("CARGO_MANIFEST_DIR")).join("spec/ci.toml").as_path()).unwrap();
    let build = folder("headers");
    let reduced = characterise::setup_of(&spec, &build).unwrap();
    let full = Setup::full(spec.kit.models.clone(), spec.options.clone());
    let corner = spec.corner("ss_100C_1v60").unwrap();
    let include = job::header(&reduced, corner).unwrap();
    let library = job::header(&full, corner).unwrap();
    assert!(include.contains(".include \"") && include.contains("/models/ss-"), "{include}");
    assert!(library.contains("sky130.lib.spice\" ss\n"), "{library}");
    assert_eq!(reduced.include_version(), Some(zone_drift::simulate::include::VERSION));
    assert_eq!(full.include_version(), None);
}

/// With the include on, a point at tt and at ss differs in the corner field alone, although the
/// two jobs load different generated files: the model field holds the library's files and the
/// version of the include rules, the same at every corner.
#[test]
fn with_the_include_a_corner_moves_the_corner_field_alone() {
    let spec = spec::read(Path::new(env!("CARGO_MANIFEST_DIR")).join("spec/ci.toml").as_path()).unwrap();
    let build = folder("keys");
    let reduced = characterise::setup_of(&spec, &build).unwrap();
    let shared = cache::shared_fields(&reduced).unwrap();
    let full = cache::shared_fields(&Setup::full(spec.kit.models.clone(), spec.options.clone())).unwrap();
    let line = format!("{} {}\n", cache::INCLUDE_NAME, zone_drift::simulate::include::VERSION);
    assert_eq!(shared.models, format!("{}{}", full.models, line));

    let driver = characterise::driver_of(spec.driver(CELL).unwrap()).unwrap();
    let point = Point {
        kind: Kind::Arc(ArcKind::ThreeStateEnable),
        edge: Edge::Fall,
        transition: 80e-12,
        load: 8e-15,
        applied: 6e-15,
        pull: 0.0,
    };
    let key_at = |name: &str| {
        let corner = spec.corner(name).unwrap();
        let kit = header::read(spec.header_of(name)).unwrap();
        let levels = Levels::new(corner, &kit);
        (
            key::point_key(&shared, &SHIPPED, &driver, &levels, corner, &point, 6000.0, "pins").unwrap(),
            job::header(&reduced, corner).unwrap(),
        )
    };
    let (tt, tt_header) = key_at("tt_025C_1v80");
    let (ss, ss_header) = key_at("ss_100C_1v60");
    assert_ne!(tt_header, ss_header);
    assert_ne!(tt.key, ss.key);
    let differing: Vec<&str> =
        (0..5).filter(|&field| tt.fields[field] != ss.fields[field]).map(|field| key::FIELDS[field]).collect();
    assert_eq!(differing, ["corner"]);
}

/// A job split over three processes gives the outcomes of the unsplit job, in point order,
/// with the cost of all three.
#[test]
fn a_split_job_puts_outcomes_back_in_point_order() {
    let spec = spec::read(Path::new(env!("CARGO_MANIFEST_DIR")).join("spec/ci.toml").as_path()).unwrap();
    let build = folder("split");
    let setup = characterise::setup_of(&spec, &build).unwrap();
    let driver = characterise::driver_of(spec.driver(CELL).unwrap()).unwrap();
    let corner = spec.corner("tt_025C_1v80").unwrap();
    let levels = Levels::new(corner, &header::read(spec.header_of(&corner.name)).unwrap());
    let (points, resistances) = sample(&driver);
    let job = |name: &str| Job {
        label: name.to_string(),
        folder: build.join(name),
        setup: &setup,
        templates: &SHIPPED,
        corner,
        driver: &driver,
        levels: &levels,
        points: points.clone(),
        resistances: resistances.clone(),
        lenient: false,
        finished: None,
    };
    let whole = job::run(&job("whole"), &|_| {}).unwrap();
    let pool = Pool::new(3, &|_| {}).unwrap();
    let split = pool.run_split(job("split"), Role::Work, 3).unwrap();

    assert_eq!(split.processes, 3);
    assert_eq!(split.simulated, points.len());
    assert_eq!(split.fresh, vec![true; points.len()]);
    assert!(split.load_cpu > 0.0 && split.load_cpu < split.cpu, "{} of {}", split.load_cpu, split.cpu);
    let order = |ran: &job::Ran| ran.outcomes.iter().map(|outcome| outcome.point.label()).collect::<Vec<_>>();
    assert_eq!(order(&split), order(&whole));
    assert_eq!(order(&split), points.iter().map(Point::label).collect::<Vec<_>>());
    for (one, other) in split.outcomes.iter().zip(&whole.outcomes) {
        assert_eq!(one.values, other.values, "{}", one.point.label());
    }
}
