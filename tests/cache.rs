use std::fs;
use std::io::{BufRead, BufReader};
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Stdio};

use zone_drift::characterise::flow as characterise;
use zone_drift::common::{ArcKind, Corner, Edge, Level};
use zone_drift::liberty::header;
use zone_drift::netlist;
use zone_drift::simulate::bench::{Driver, Kind, Levels, Pin, Point, CAPACITANCE_RAMP};
use zone_drift::simulate::cache::{self, Cache, Entry};
use zone_drift::simulate::deck::SHIPPED;
use zone_drift::simulate::job::{Job, Setup};
use zone_drift::simulate::key::{self, Key, Shared};
use zone_drift::simulate::pool::{Pool, Role};
use zone_drift::spec;

const CELL: &str = "sky130_fd_sc_hd__einvn_4";
const CORNER: &str = "tt_025C_1v80";

fn folder(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("cache").join(test);
    let _ = fs::remove_dir_all(&folder);
    folder
}

fn pin_point(pin: Pin, edge: Edge) -> Point {
    Point {
        kind: Kind::PinCapacitance { pin, side: false },
        edge,
        transition: CAPACITANCE_RAMP,
        load: 0.0,
        applied: 0.5e-15,
        pull: 0.0,
    }
}

/// einvn_4 at tt from the simulation case, for jobs of pins points.
struct Pins {
    corner: Corner,
    levels: Levels,
    driver: Driver,
    setup: Setup,
}

impl Pins {
    fn load() -> Pins {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/simulation/einvn_4.toml");
        let spec = spec::read(&path).unwrap_or_else(|error| panic!("{}", error));
        let kit = header::read(&spec.kit.header).unwrap_or_else(|error| panic!("{}", error));
        let corner: Corner = spec.corner(CORNER).expect("tt in the spec").clone();
        let levels = Levels::new(&corner, &kit);
        let driver = characterise::driver_of(spec.driver(CELL).expect("einvn_4 in the spec"))
            .unwrap_or_else(|error| panic!("{}", error));
        let setup = Setup::full(spec.kit.models.clone(), spec.options.clone());
        Pins { corner, levels, driver, setup }
    }

    fn job(&self, build: &Path, points: Vec<Point>) -> Job<'_> {
        Job {
            label: "pins".to_string(),
            folder: build.join("work"),
            setup: &self.setup,
            templates: &SHIPPED,
            corner: &self.corner,
            driver: &self.driver,
            levels: &self.levels,
            resistances: vec![0.0; points.len()],
            points,
            lenient: false,
            finished: None,
        }
    }
}

/// Every entry file under the cache, read back.
fn entries(cache: &Path) -> Vec<(PathBuf, Result<Entry, String>)> {
    let mut found = Vec::new();
    for shard in fs::read_dir(cache).unwrap().flatten().filter(|shard| shard.file_name() != "tmp") {
        for file in fs::read_dir(shard.path()).unwrap().flatten() {
            let text = fs::read_to_string(file.path()).unwrap();
            found.push((file.path(), serde_json::from_str::<Entry>(&text).map_err(|error| error.to_string())));
        }
    }
    found
}

#[test]
fn stored_points_are_taken_and_garbled_entries_simulated_again() {
    let bench = Pins::load();
    let setup = &bench.setup;
    let build = folder("entries");
    let reports = std::sync::Mutex::new(Vec::new());
    let report = move |line: &str| println!("{}", line);
    let cache = Cache::open(&build.join("cache"), cache::shared_fields(setup).unwrap(), Box::new(report)).unwrap();
    let progress = |line: &str| reports.lock().unwrap().push(line.to_string());
    let pool = Pool::new(1, &progress).unwrap().with_cache(&cache);

    let run = |points: Vec<Point>| {
        pool.run(bench.job(&build, points), Role::Setup).unwrap_or_else(|error| panic!("{}", error))
    };
    let a = pin_point(Pin::Input, Edge::Rise);
    let b = pin_point(Pin::Enable, Edge::Fall);
    let c = pin_point(Pin::Input, Edge::Fall);

    // two points, one of them twice, simulated once each
    let first = run(vec![a, b, a]);
    assert_eq!(first.simulated, 2);
    assert_eq!(first.outcomes[0].values, first.outcomes[2].values);
    assert_eq!(cache.counts(), (2, 1, 0));

    // unchanged: nothing simulated, the same values
    let again = run(vec![a, b]);
    assert_eq!(again.simulated, 0);
    assert_eq!(again.outcomes[0].values, first.outcomes[0].values);

    // a new point beside stored ones: only it is simulated
    let grown = run(vec![a, b, c]);
    assert_eq!(grown.simulated, 1);

    // a garbled and a truncated entry are reported and simulated again
    let stored = entries(&build.join("cache"));
    assert_eq!(stored.len(), 3);
    let find = |label: &str| stored.iter().find(|(_, entry)| entry.as_ref().unwrap().label == label).unwrap().0.clone();
    let path_a = find(&a.label());
    let path_b = find(&b.label());
    fs::write(&path_a, "{ not an entry").unwrap();
    let text = fs::read_to_string(&path_b).unwrap();
    fs::write(&path_b, &text[..text.len() - 20]).unwrap();
    let before = cache.counts().2;
    let mended = run(vec![a, b]);
    assert_eq!(mended.simulated, 2);
    assert_eq!(cache.counts().2 - before, 2);
    assert_eq!(mended.outcomes[0].values, first.outcomes[0].values);
    assert!(entries(&build.join("cache")).iter().all(|(_, entry)| entry.is_ok()));
}

/// ngspice processes whose folder lies under `root`.
fn ngspice_under(root: &Path) -> Vec<u32> {
    let root = fs::canonicalize(root).unwrap();
    let mut found = Vec::new();
    for process in fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = process.file_name().to_string_lossy().parse::<u32>() else {
            continue;
        };
        let command = fs::read(process.path().join("cmdline")).unwrap_or_default();
        let cwd = fs::read_link(process.path().join("cwd")).unwrap_or_default();
        if String::from_utf8_lossy(&command).contains("ngspice") && cwd.starts_with(&root) {
            found.push(pid);
        }
    }
    found
}

fn start(spec: &Path, build: &Path) -> Child {
    Command::new(env!("CARGO_BIN_EXE_zone-drift"))
        .args(["run", spec.to_str().unwrap(), "-j", "2", "--build", build.to_str().unwrap()])
        .stdout(Stdio::piped())
        .stderr(Stdio::inherit())
        .spawn()
        .unwrap()
}

/// Reads the child's lines until one holds `wanted`; fails after `limit` lines.
fn wait_for(child: &mut Child, wanted: &str, limit: usize) -> BufReader<std::process::ChildStdout> {
    let mut reader = BufReader::new(child.stdout.take().unwrap());
    for _ in 0..limit {
        let mut line = String::new();
        assert!(reader.read_line(&mut line).unwrap() > 0, "output ended before a line with {}", wanted);
        print!("{}", line);
        if line.contains(wanted) {
            return reader;
        }
    }
    panic!("no line with {} in {} lines", wanted, limit);
}

fn terminate(child: &mut Child) -> i32 {
    // SAFETY: the pid is our own child, not yet reaped
    unsafe { libc::kill(child.id() as libc::pid_t, libc::SIGTERM) };
    child.wait().unwrap().code().expect("zone-drift exits with a code")
}

#[test]
fn a_stopped_run_leaves_no_ngspice_and_its_finished_points_serve_the_next() {
    let spec = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/faults/einvp_1_tt.toml");
    let build = folder("stop");

    // stopped once the pins are in and the first round runs
    let mut first = start(&spec, &build);
    let _reader = wait_for(&mut first, "pins: 14 points", 200);
    assert_eq!(terminate(&mut first), 143);
    assert_eq!(ngspice_under(&build), Vec::<u32>::new());
    let stored = entries(&build.join("cache"));
    assert!(stored.len() >= 14, "{} entries", stored.len());
    for (path, entry) in &stored {
        assert!(entry.is_ok(), "{}: {:?}", path.display(), entry);
    }

    // the next run takes the pins from the cache and ends
    let mut second = start(&spec, &build);
    let mut reader = wait_for(&mut second, "pins: 14 of 14 points from the cache", 200);
    let mut rest = String::new();
    std::io::Read::read_to_string(&mut reader, &mut rest).unwrap();
    assert!(second.wait().unwrap().success(), "{}", rest);

    // and a third run of the unchanged spec simulates nothing
    let third = Command::new(env!("CARGO_BIN_EXE_zone-drift"))
        .args(["run", spec.to_str().unwrap(), "--build", build.to_str().unwrap()])
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&third.stdout);
    assert!(third.status.success(), "{}", text);
    assert!(
        text.lines().any(|line| line.starts_with("0 points simulated, ") && line.ends_with(" taken from the cache")),
        "{}",
        text
    );
}

#[test]
fn a_corner_header_of_other_thresholds_stops_the_run_before_any_simulation() {
    let spec = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cache/other_thresholds.toml");
    let build = folder("thresholds");
    let output = Command::new(env!("CARGO_BIN_EXE_zone-drift"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["run", spec.to_str().unwrap(), "--build", build.to_str().unwrap()])
        .output()
        .unwrap();
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{}", message);
    assert!(
        message.contains(
            "corner[0].header: tests/cases/cache/thresholds_40.lib has other thresholds or slew derate than kit.header"
        ),
        "{}",
        message
    );
    assert!(!build.exists());
}

#[test]
fn a_closed_cache_gives_stored_points_and_refuses_to_simulate() {
    let bench = Pins::load();
    let setup = &bench.setup;
    let build = folder("closed");
    let quiet = |_: &str| {};
    let job = |points: Vec<Point>| bench.job(&build, points);
    let a = pin_point(Pin::Input, Edge::Rise);
    let b = pin_point(Pin::Enable, Edge::Fall);

    let open = Cache::open(&build.join("cache"), cache::shared_fields(setup).unwrap(), Box::new(|_: &str| {})).unwrap();
    let stored = Pool::new(1, &quiet)
        .unwrap()
        .with_cache(&open)
        .run(job(vec![a]), Role::Setup)
        .unwrap_or_else(|error| panic!("{}", error));

    let closed = Cache::open(&build.join("cache"), cache::shared_fields(setup).unwrap(), Box::new(|_: &str| {}))
        .unwrap()
        .closed("model library changed".to_string());
    let pool = Pool::new(1, &quiet).unwrap().with_cache(&closed);
    let again = pool.run(job(vec![a]), Role::Setup).unwrap_or_else(|error| panic!("{}", error));
    assert_eq!((again.simulated, &again.outcomes[0].values), (0, &stored.outcomes[0].values));
    let error = pool.run(job(vec![a, b]), Role::Setup).unwrap_err();
    assert!(
        error.contains(cache::CLOSED) && error.contains("model library changed") && error.contains("1 points"),
        "{}",
        error
    );
    assert_eq!(closed.counts().0, 0);
}

#[test]
fn temporary_files_of_dead_writers_are_removed_and_live_ones_kept() {
    let build = folder("leftovers");
    fs::create_dir_all(build.join("tmp")).unwrap();
    let live = build.join("tmp").join(format!("abc.{}.0", std::process::id()));

    // a child that has ended and been reaped stands for a writer that died
    let mut child = Command::new("true").spawn().unwrap();
    child.wait().unwrap();
    let dead = build.join("tmp").join(format!("abc.{}.0", child.id()));
    let nameless = build.join("tmp/abc");
    for file in [&live, &dead, &nameless] {
        fs::write(file, "{").unwrap();
    }
    Cache::open(&build, Shared::new(String::new(), String::new(), String::new()), Box::new(|_: &str| {})).unwrap();
    assert!(live.exists() && !dead.exists() && !nameless.exists());
    fs::remove_dir_all(&build).unwrap();
}

fn copy(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(from).unwrap().flatten() {
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy(&entry.path(), &target);
        } else {
            fs::copy(entry.path(), target).unwrap();
        }
    }
}

/// Keys of one combinational point of a bare inverting driver under two sets of shared fields.
fn keys(old: &Shared, new: &Shared) -> (Key, Key) {
    let text = ".subckt cell A TE_B VGND VNB VPB VPWR Z\n.ends\n";
    let driver = Driver {
        name: "cell".to_string(),
        input: "A".to_string(),
        enable: "TE_B".to_string(),
        enable_level: Level::Low,
        inverting: true,
        subcircuit: netlist::subcircuit(text, "cell", Path::new("cell.sp")).unwrap(),
        gate: None,
    };
    let corner = Corner { name: "a_025C_1v80".to_string(), process: "a".to_string(), temp: 25.0, vdd: 1.8 };
    let kit = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cache/thresholds_40.lib");
    let levels = Levels::new(&corner, &header::read(&kit).unwrap_or_else(|error| panic!("{}", error)));
    let point = Point {
        kind: Kind::Arc(ArcKind::Combinational),
        edge: Edge::Fall,
        transition: 0.1e-9,
        load: 5e-15,
        applied: 3e-15,
        pull: 0.0,
    };
    let key =
        |shared: &Shared| key::point_key(shared, &SHIPPED, &driver, &levels, &corner, &point, 2000.0, "pins").unwrap();
    (key(old), key(new))
}

#[test]
fn an_option_changes_the_options_field_alone() {
    let models = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/models/kit/top.lib");
    let shared = |option: &str| cache::shared_fields(&Setup::full(models.clone(), vec![option.to_string()])).unwrap();
    let (old, new) = keys(&shared("reltol=1e-3"), &shared("reltol=1e-4"));
    assert_ne!(old.key, new.key);
    for field in 0..5 {
        assert_eq!(old.fields[field] == new.fields[field], field != 2, "field {}", key::FIELDS[field]);
    }
}

#[test]
fn a_byte_that_only_another_section_reaches_changes_the_key() {
    let models = folder("section");
    copy(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/models"), &models);
    let setup = Setup::full(models.join("kit/top.lib"), vec!["reltol=1e-3".to_string()]);
    let before = cache::shared_fields(&setup).unwrap();

    // nested/b_only.spice is reached from section b alone
    let changed = models.join("kit/nested/b_only.spice");
    let mut bytes = fs::read(&changed).unwrap();
    bytes[0] ^= 1;
    fs::write(&changed, bytes).unwrap();
    let after = cache::shared_fields(&setup).unwrap();
    fs::remove_dir_all(&models).unwrap();

    let (old, new) = keys(&before, &after);
    assert_ne!(old.key, new.key);
    for field in 0..5 {
        assert_eq!(old.fields[field] == new.fields[field], field != 3, "field {}", key::FIELDS[field]);
    }
}
