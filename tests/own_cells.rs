use std::collections::HashMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicU64, Ordering};

use zone_drift::characterise::flow::{self, CellSpec, Setting};
use zone_drift::common::Corner;
use zone_drift::liberty::header;
use zone_drift::netlist::{devices, read_subcircuit, Device, Subcircuit};
use zone_drift::simulate::bench::{Driver as Bench, Levels};
use zone_drift::simulate::deck::SHIPPED;
use zone_drift::simulate::job::Setup;
use zone_drift::simulate::pool::Pool;

const VDD: f64 = 1.8;
const FORCED: f64 = 0.1;
const LEVEL_SHARE: f64 = 0.05;
const KIT_SHARE: f64 = 0.20;
const IO_OHMS: f64 = 20.0;
const IO_SHARE: f64 = 0.15;
const KIT: &str = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
const MODELS: &str = "sky130A/libs.tech/combined/sky130.lib.spice";
const THRESHOLD_SPAN: f64 = 0.05;
const SWEEP_STEP: f64 = 0.0005;

// level of A at each sample, on a pulse that rises at 1 ns and falls at 11 ns
const SAMPLES: [(&str, bool); 3] = [("0.9n", false), ("10.9n", true), ("20.9n", false)];

struct Driver {
    label: String,
    subcircuit: Subcircuit,
    inverting: bool,
}

#[derive(Debug, PartialEq)]
struct Drive {
    up: f64,
    down: f64,
}

fn root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"))
}

/// The tt section of the kit's models, reduced to the devices of the netlists as every job of
/// the project loads it, so that each run here loads in a fraction of a second.
fn models_card(netlists: &[&str]) -> String {
    let text = zone_drift::simulate::include::generate(&root().join(MODELS), "tt", netlists)
        .unwrap_or_else(|error| panic!("{}", error));
    let name = format!("models-{}.spice", &zone_drift::common::sha256(text.as_bytes())[..12]);
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("own_cells").join(name);
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    // tests of one process may write the same include at once, so each writes its own file first
    static WRITES: AtomicU64 = AtomicU64::new(0);
    let write = WRITES.fetch_add(1, Ordering::SeqCst);
    let partial = path.with_extension(format!("{}.{}.partial", std::process::id(), write));
    fs::write(&partial, &text).unwrap();
    fs::rename(&partial, &path).unwrap();
    format!(".include \"{}\"", path.display())
}

fn folder(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("own_cells").join(test);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap_or_else(|error| panic!("{}: {}", folder.display(), error));
    folder
}

fn own(name: &str, inverting: bool) -> Driver {
    let file = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells").join(format!("{}.spice", name));
    let subcircuit = read_subcircuit(&file, name).unwrap_or_else(|error| panic!("{}", error));
    Driver { label: name.to_string(), subcircuit, inverting }
}

fn kit(name: &str, inverting: bool) -> Driver {
    let full = format!("sky130_fd_sc_hd__{}", name);
    let subcircuit = read_subcircuit(&root().join(KIT), &full).unwrap_or_else(|error| panic!("{}", error));
    Driver { label: format!("kit_{}", name), subcircuit, inverting }
}

fn case(file: &str, name: &str, inverting: bool) -> Driver {
    let file = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/own_cells").join(file);
    let subcircuit = read_subcircuit(&file, name).unwrap_or_else(|error| panic!("{}", error));
    Driver { label: name.to_string(), subcircuit, inverting }
}

/// Instance line with the given A, enable and Z nodes.
fn instance(driver: &Driver, name: &str, a: &str, enable: bool, z: &str) -> Result<String, String> {
    let mut nodes = Vec::new();
    for port in &driver.subcircuit.ports {
        let node = match port.as_str() {
            "A" => a,
            "TE" => ["low", "high"][usize::from(enable)],
            "TE_B" => ["high", "low"][usize::from(enable)],
            "VGND" | "VNB" => "vgnd",
            "VPWR" | "VPB" => "vpwr",
            "Z" => z,
            other => return Err(format!("{}: port {} has no bench node", driver.subcircuit.name, other)),
        };
        nodes.push(node);
    }
    Ok(format!("x{} {} {}", name, nodes.join(" "), driver.subcircuit.name))
}

/// Title, models, subcircuits and the supply and level sources of a deck.
fn head(title: &str, texts: &[&str]) -> Vec<String> {
    let mut lines = vec![title.to_string(), models_card(texts), ".temp 25".to_string(), format!(".param vdd={}", VDD)];
    for text in texts {
        lines.push(text.trim_end().to_string());
    }
    lines.extend([
        "vpwr vpwr 0 'vdd'".to_string(),
        "vgnd vgnd 0 0".to_string(),
        "vhigh high 0 'vdd'".to_string(),
        "vlow low 0 0".to_string(),
    ]);
    lines
}

fn deck(drivers: &[Driver]) -> Result<String, String> {
    let texts: Vec<&str> = drivers.iter().map(|driver| driver.subcircuit.text.as_str()).collect();
    let mut lines = head("* own cells at tt", &texts);
    lines.push("va pulse 0 pulse(0 'vdd' 1n 50p 50p 9.95n 20n)".to_string());

    let mut control = vec![".control".to_string(), "op".to_string()];
    let mut samples = Vec::new();
    for driver in drivers {
        let label = &driver.label;

        // on-resistance with Z forced 0.1 V from the rail it is driven to
        let (down_a, up_a) = if driver.inverting { ("high", "low") } else { ("low", "high") };
        lines.push(instance(driver, &format!("{}_down", label), down_a, true, &format!("{}_down", label))?);
        lines.push(format!("v{0}_down {0}_down 0 {1}", label, FORCED));
        lines.push(instance(driver, &format!("{}_up", label), up_a, true, &format!("{}_up", label))?);
        lines.push(format!("v{0}_up {0}_up 0 '{1}-{2}'", label, VDD, FORCED));
        control.push(format!("let zd_{0}_r_down = -{1}/i(v{0}_down)", label, FORCED));
        control.push(format!("let zd_{0}_r_up = {1}/i(v{0}_up)", label, FORCED));
        control.push(format!("echo \"zd {0}_r_down $&zd_{0}_r_down\"", label));
        control.push(format!("echo \"zd {0}_r_up $&zd_{0}_r_up\"", label));

        // driver on, and off against a pull to either rail
        for (role, enable, pull) in [("on", true, None), ("high", false, Some("vpwr")), ("low", false, Some("vgnd"))] {
            let z = format!("{}_{}", label, role);
            lines.push(instance(driver, &z, "pulse", enable, &z)?);
            lines.push(format!("c{0} {0} 0 1f", z));
            if let Some(rail) = pull {
                lines.push(format!("r{0} {0} {1} 100k", z, rail));
            }
            for (index, (time, _)) in SAMPLES.iter().enumerate() {
                samples.push(format!("meas tran zd_{0}_{1} find v({0}) at={2}", z, index, time));
                samples.push(format!("echo \"zd {0}_{1} $&zd_{0}_{1}\"", z, index));
            }
        }
    }
    control.push("tran 0.2n 21n".to_string());
    control.extend(samples);
    control.extend(["quit".to_string(), ".endc".to_string(), ".end".to_string()]);
    lines.extend(control);
    Ok(lines.join("\n") + "\n")
}

/// Runs ngspice on the deck and gives its output, or every line that shows a fault.
fn run(folder: &Path, deck: &str) -> Result<String, String> {
    fs::write(folder.join(".spiceinit"), "set num_threads=1\nset ngbehavior=hsa\n")
        .map_err(|error| error.to_string())?;
    fs::write(folder.join("deck.sp"), deck).map_err(|error| error.to_string())?;
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("HOME", folder)
        .env("OMP_NUM_THREADS", "1")
        .env_remove("SPICE_USERINIT_DIR")
        .env_remove("SPICE_LIB_DIR")
        .env_remove("SPICE_SCRIPTS")
        .stdin(Stdio::null())
        .output()
        .map_err(|error| format!("cannot start ngspice: {}", error))?;
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    let _ = fs::write(folder.join("ngspice.log"), &text);
    faults(&text, output.status.success()).map_err(|fault| format!("{}/deck.sp: {}", folder.display(), fault))?;
    Ok(text)
}

fn faults(text: &str, success: bool) -> Result<(), String> {
    let mut found: Vec<String> = text
        .lines()
        .filter(|line| line.contains("could not find a valid modelname") || line.trim_start().starts_with("Error"))
        .map(|line| line.trim().to_string())
        .collect();
    if !success {
        found.push("ngspice failed".to_string());
    }
    if found.is_empty() {
        Ok(())
    } else {
        Err(found.join("\n"))
    }
}

fn values(text: &str) -> Result<HashMap<String, f64>, String> {
    let mut found = HashMap::new();
    for line in text.lines().filter(|line| line.starts_with("zd ")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let value = match words[..] {
            [_, _, value] => value.parse::<f64>().ok().filter(|value| value.is_finite()),
            _ => None,
        };
        match value {
            Some(value) => found.insert(words[1].to_string(), value),
            None => return Err(format!("garbled value line: {}", line)),
        };
    }
    Ok(found)
}

fn level(name: &str, value: f64, wanted: f64) -> Result<(), String> {
    if (value - wanted).abs() <= LEVEL_SHARE * VDD {
        Ok(())
    } else {
        Err(format!("{} is {:.4} V, more than {} % of vdd from {} V", name, value, LEVEL_SHARE * 100.0, wanted))
    }
}

fn near(name: &str, value: f64, target: f64, share: f64) -> Result<(), String> {
    if (value / target - 1.0).abs() <= share {
        Ok(())
    } else {
        Err(format!("{} is {:.2} ohm, more than {} % from {:.2} ohm", name, value, share * 100.0, target))
    }
}

/// Checks the levels of one driver and gives its on-resistance up and down.
fn judge(driver: &Driver, values: &HashMap<String, f64>) -> Result<Drive, String> {
    let label = &driver.label;
    let mut failures = Vec::new();
    let mut take = |name: String| match values.get(&name) {
        Some(&value) => Some(value),
        None => {
            failures.push(format!("no value {}", name));
            None
        }
    };

    let down = take(format!("{}_r_down", label));
    let up = take(format!("{}_r_up", label));
    let mut levels = Vec::new();
    for (index, &(_, a_high)) in SAMPLES.iter().enumerate() {
        let driven = if a_high != driver.inverting { VDD } else { 0.0 };
        for (role, wanted) in [("on", driven), ("high", VDD), ("low", 0.0)] {
            let name = format!("{}_{}_{}", label, role, index);
            if let Some(value) = take(name.clone()) {
                levels.push((name, value, wanted));
            }
        }
    }

    for (name, value, wanted) in levels {
        if let Err(failure) = level(&name, value, wanted) {
            failures.push(failure);
        }
    }
    for (name, value) in [("pull-down", down), ("pull-up", up)] {
        if value.is_some_and(|ohms| ohms <= 0.0) {
            failures.push(format!("{} {} on-resistance {:?} ohm is not positive", label, name, value));
        }
    }
    match (up, down) {
        (Some(up), Some(down)) if failures.is_empty() => Ok(Drive { up, down }),
        _ => Err(failures.join("\n")),
    }
}

fn simulate(test: &str, drivers: &[Driver]) -> Vec<Drive> {
    let folder = folder(test);
    let deck = deck(drivers).unwrap_or_else(|error| panic!("{}", error));
    let text = run(&folder, &deck).unwrap_or_else(|error| panic!("{}", error));
    let values = values(&text).unwrap_or_else(|error| panic!("{}", error));
    let drives: Vec<Result<Drive, String>> = drivers.iter().map(|driver| judge(driver, &values)).collect();
    let failures: Vec<&String> = drives.iter().filter_map(|drive| drive.as_ref().err()).collect();
    assert!(failures.is_empty(), "{}", failures.iter().map(|failure| failure.as_str()).collect::<Vec<_>>().join("\n"));
    let drives: Vec<Drive> = drives.into_iter().map(Result::unwrap).collect();
    for (driver, drive) in drivers.iter().zip(&drives) {
        println!("{} at tt: pull-up {:.1} ohm, pull-down {:.1} ohm", driver.label, drive.up, drive.down);
    }
    drives
}

#[test]
fn four_cells_follow_a_and_drive_like_the_kit() {
    let drivers = [kit("ebufn_4", false), own("zd_ebufn_4", false), kit("einvp_4", true), own("zd_einvp_4", true)];
    let drives = simulate("four", &drivers);

    let mut failures = Vec::new();
    for pair in [0, 2] {
        let (reference, cell) = (&drives[pair], &drives[pair + 1]);
        let label = &drivers[pair + 1].label;
        for (name, value, target) in [("pull-up", cell.up, reference.up), ("pull-down", cell.down, reference.down)] {
            println!("{} {}: {:+.1} % against {}", label, name, (value / target - 1.0) * 100.0, drivers[pair].label);
            if let Err(failure) = near(&format!("{} {}", label, name), value, target, KIT_SHARE) {
                failures.push(failure);
            }
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn lvt_cell_follows_a() {
    simulate("lvt", &[own("zd_ebufn_lvt_4", false)]);
}

#[test]
fn io_cell_follows_a_at_20_ohm() {
    let drives = simulate("io", &[own("zd_ebufn_io", false)]);
    for (name, value) in [("pull-up", drives[0].up), ("pull-down", drives[0].down)] {
        println!("zd_ebufn_io {}: {:+.1} % against {} ohm", name, (value / IO_OHMS - 1.0) * 100.0, IO_OHMS);
        near(&format!("zd_ebufn_io {}", name), value, IO_OHMS, IO_SHARE)
            .unwrap_or_else(|failure| panic!("{}", failure));
    }
}

#[test]
fn pull_down_at_twice_the_length_stays_in_its_bin() {
    let mut driver = own("zd_ebufn_4", false);
    let text = driver.subcircuit.text.clone();
    let long: Vec<String> = text
        .lines()
        .map(|line| if line.starts_with("Xpull_down ") { line.replace("l=0.15", "l=0.30") } else { line.to_string() })
        .collect();
    driver.subcircuit.text = long.join("\n") + "\n";
    assert_ne!(driver.subcircuit.text, text, "zd_ebufn_4 has no Xpull_down at L 0.15 um");
    driver.label = "zd_ebufn_4_long".to_string();
    simulate("long", &[driver]);
}

#[test]
fn device_out_of_its_bin_fails() {
    let driver = case("zd_ebufn_lvt_short.spice", "zd_ebufn_lvt_short", false);
    let error = run(&folder("bin"), &deck(&[driver]).unwrap()).expect_err("a pfet_01v8_lvt at L 0.15 um ran");
    assert!(error.contains("could not find a valid modelname"), "{}", error);
}

#[test]
fn missing_subcircuit_fails() {
    let file = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/zd_ebufn_4.spice");
    let error = read_subcircuit(&file, "zd_ebufn_8").expect_err("zd_ebufn_8 found in zd_ebufn_4.spice");
    assert!(error.ends_with("no subcircuit named zd_ebufn_8"), "{}", error);

    // the deck names a subcircuit that its text does not define
    let mut driver = own("zd_ebufn_4", false);
    driver.subcircuit.name = "zd_ebufn_8".to_string();
    let error = run(&folder("missing"), &deck(&[driver]).unwrap()).expect_err("an undefined subcircuit ran");
    assert!(error.contains("unknown subckt"), "{}", error);
}

#[test]
fn levels_just_past_the_limit_fail() {
    let limit = LEVEL_SHARE * VDD;
    assert!(level("z", 0.999 * limit, 0.0).is_ok());
    assert!(level("z", 1.001 * limit, 0.0).is_err());
    assert!(level("z", VDD - 0.999 * limit, VDD).is_ok());
    assert!(level("z", VDD - 1.001 * limit, VDD).is_err());
}

#[test]
fn drive_just_past_the_share_fails() {
    assert!(near("r", 1.199, 1.0, KIT_SHARE).is_ok());
    assert!(near("r", 1.201, 1.0, KIT_SHARE).is_err());
    assert!(near("r", 0.801, 1.0, KIT_SHARE).is_ok());
    assert!(near("r", 0.799, 1.0, KIT_SHARE).is_err());
    assert!(near("r", IO_OHMS * 1.149, IO_OHMS, IO_SHARE).is_ok());
    assert!(near("r", IO_OHMS * 1.151, IO_OHMS, IO_SHARE).is_err());
    assert!(near("r", IO_OHMS * 0.851, IO_OHMS, IO_SHARE).is_ok());
    assert!(near("r", IO_OHMS * 0.849, IO_OHMS, IO_SHARE).is_err());
}

#[test]
fn faults_in_the_output_fail() {
    assert!(faults("Circuit: x\nzd a 1\n", true).is_ok());
    assert!(faults("could not find a valid modelname\n", true).is_err());
    assert!(faults("Error: unknown subckt: x1\n", true).is_err());
    assert!(faults("zd a 1\n", false).is_err());
}

#[test]
fn missing_or_garbled_values_fail() {
    let driver = Driver {
        label: "cell".to_string(),
        subcircuit: Subcircuit { name: "cell".to_string(), ports: Vec::new(), text: String::new() },
        inverting: false,
    };
    let mut text = String::from("zd cell_r_down 700\nzd cell_r_up 2200\n");
    for (index, &(_, a_high)) in SAMPLES.iter().enumerate() {
        let driven = if a_high { VDD } else { 0.0 };
        text += &format!("zd cell_on_{0} {1}\nzd cell_high_{0} {2}\nzd cell_low_{0} 0\n", index, driven, VDD);
    }
    assert_eq!(judge(&driver, &values(&text).unwrap()), Ok(Drive { up: 2200.0, down: 700.0 }));

    let missing = text.replace("zd cell_low_1 0\n", "");
    assert!(judge(&driver, &values(&missing).unwrap()).unwrap_err().contains("no value cell_low_1"));
    assert!(values(&text.replace("cell_r_up 2200", "cell_r_up $&zd_cell_r_up")).is_err());
    assert!(values(&text.replace("cell_r_up 2200", "cell_r_up")).is_err());
    assert!(values(&text.replace("cell_r_up 2200", "cell_r_up nan")).is_err());
    assert!(judge(&driver, &values(&text.replace("cell_r_down 700", "cell_r_down -700")).unwrap()).is_err());
    assert!(judge(&driver, &values(&text.replace("cell_r_up 2200", "cell_r_up 0")).unwrap()).is_err());
    let inverted = Driver { inverting: true, ..driver };
    assert!(judge(&inverted, &values(&text).unwrap()).is_err());
}

/// Hand check of zd_ebufn_io's on-resistance: 0.1 V over the current of one output device at
/// tt (Vgs of vdd, Vds of 0.1 V) times its copies, against the pins job's figure, which sweeps Z
/// over the fifth of the supply next to the rail.
#[test]
fn io_on_resistance_against_the_current_of_one_device() {
    let deck = [
        "* one output device of each kind of zd_ebufn_io at tt".to_string(),
        models_card(&["xn sky130_fd_pr__nfet_01v8\nxp sky130_fd_pr__pfet_01v8_hvt\n"]),
        ".temp 25".to_string(),
        "vdd vdd 0 1.8".to_string(),
        "vdn dn 0 0.1".to_string(),
        "vdp dp 0 1.7".to_string(),
        "xn dn vdd 0 0 sky130_fd_pr__nfet_01v8 w=6.0 l=0.15".to_string(),
        "xp dp 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6.0 l=0.15".to_string(),
        ".control".to_string(),
        "op".to_string(),
        "let down = -i(vdn)".to_string(),
        "let up = i(vdp)".to_string(),
        "echo \"zd down $&down\"".to_string(),
        "echo \"zd up $&up\"".to_string(),
        "quit".to_string(),
        ".endc".to_string(),
        ".end".to_string(),
    ]
    .join("\n");
    let folder = folder("io_hand");
    let currents = values(&run(&folder, &deck).unwrap()).unwrap();
    let hand_down = FORCED / (7.0 * currents["down"]);
    let hand_up = FORCED / (34.0 * currents["up"]);

    let spec = zone_drift::spec::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("spec/own-ci.toml")).unwrap();
    let setup = zone_drift::characterise::flow::setup_of(&spec, &folder).unwrap();
    let progress = |_: &str| {};
    let pool = zone_drift::simulate::pool::Pool::new(1, &progress).unwrap();
    let context = zone_drift::characterise::flow::Context { spec: &spec, build: &folder, pool: &pool, setup: &setup };
    let driver = zone_drift::characterise::flow::driver_of(spec.driver("zd_ebufn_io").unwrap()).unwrap();
    let corner = spec.corner("tt_025C_1v80").unwrap();
    let kit = zone_drift::liberty::header::read(spec.header_of(&corner.name)).unwrap();
    let levels = zone_drift::simulate::bench::Levels::new(corner, &kit);
    let (pins, _) = zone_drift::characterise::flow::measure_pins(&context, corner, &driver, &levels).unwrap();
    let (down, up) = (pins.resistance.fall, pins.resistance.rise);
    println!("zd_ebufn_io at tt: pull-down {down:.2} ohm against {hand_down:.2} from one device, pull-up {up:.2} ohm against {hand_up:.2}");
    near("pull-down", down, hand_down, 0.25).unwrap();
    near("pull-up", up, hand_up, 0.25).unwrap();
}

/// Every device of the own and the kit specs lies in a bin of its model, and a device out of
/// every bin fails the spec before any simulation.
#[test]
fn devices_out_of_their_bins_fail_before_any_simulation() {
    let project = Path::new(env!("CARGO_MANIFEST_DIR"));
    for name in ["spec/own.toml", "spec/ci.toml"] {
        let spec = zone_drift::spec::read(&project.join(name)).unwrap();
        zone_drift::characterise::flow::check_bins(&spec).unwrap_or_else(|error| panic!("{name}: {error}"));
    }

    let text = fs::read_to_string(project.join("spec/own-ci.toml")).unwrap().replace(
        "name = \"zd_ebufn_lvt_4\"\nnetlist = \"cells/zd_ebufn_lvt_4.spice\"",
        "name = \"zd_ebufn_lvt_short\"\nnetlist = \"tests/cases/own_cells/zd_ebufn_lvt_short.spice\"",
    );
    assert!(text.contains("zd_ebufn_lvt_short"));
    let spec = zone_drift::spec::parse(&text, &project.join("spec/own-ci.toml")).unwrap();
    let error = zone_drift::characterise::flow::check_bins(&spec).unwrap_err();
    assert!(
        error.contains(
            "zd_ebufn_lvt_short Xpull_up: sky130_fd_pr__pfet_01v8_lvt with L 0.15 um and W 1 um lies in no bin"
        ),
        "{error}"
    );
}

struct Gate {
    name: &'static str,
    function: fn(&[bool]) -> bool,
}

const GATES: [Gate; 4] = [
    Gate { name: "zd_inv_2", function: |inputs| !inputs[0] },
    Gate { name: "zd_nand2_2", function: |inputs| !(inputs[0] && inputs[1]) },
    Gate { name: "zd_nor2_2", function: |inputs| !(inputs[0] || inputs[1]) },
    Gate { name: "zd_rx_inv", function: |inputs| !inputs[0] },
];

// each gate's devices by the zd_ebufn_4 pre-drive device that it copies
const PRE_DRIVE: [(&str, &[(&str, &str)]); 3] = [
    ("zd_inv_2", &[("Xa_n", "Xenable_n"), ("Xa_p", "Xenable_p")]),
    (
        "zd_nand2_2",
        &[("Xa_n", "Xnand_a_n"), ("Xb_n", "Xnand_enable_n"), ("Xa_p", "Xnand_a_p"), ("Xb_p", "Xnand_enable_p")],
    ),
    ("zd_nor2_2", &[("Xa_n", "Xnor_a_n"), ("Xb_n", "Xnor_te_b_n"), ("Xb_p", "Xnor_te_b_p"), ("Xa_p", "Xnor_a_p")]),
];

fn inputs(cell: &Subcircuit) -> Vec<&str> {
    let fixed = ["VGND", "VNB", "VPB", "VPWR", "Y"];
    cell.ports.iter().map(String::as_str).filter(|port| !fixed.contains(port)).collect()
}

fn vectors(count: usize) -> Vec<Vec<bool>> {
    (0..1usize << count).map(|code| (0..count).map(|bit| (code >> (count - 1 - bit)) & 1 == 1).collect()).collect()
}

fn bits(vector: &[bool]) -> String {
    vector.iter().map(|&high| if high { '1' } else { '0' }).collect()
}

fn label(name: &str, vector: &[bool]) -> String {
    format!("{}_{}", name, bits(vector))
}

/// Instance line of a cell with its supplies on the rails and every other port on its given node.
fn wire(cell: &Subcircuit, name: &str, nodes: &[(&str, &str)]) -> Result<String, String> {
    let mut found = Vec::new();
    for port in &cell.ports {
        let node = match port.as_str() {
            "VGND" | "VNB" => "vgnd",
            "VPWR" | "VPB" => "vpwr",
            other => nodes
                .iter()
                .find(|(pin, _)| *pin == other)
                .map(|(_, node)| *node)
                .ok_or_else(|| format!("{}: port {} has no bench node", cell.name, other))?,
        };
        found.push(node);
    }
    Ok(format!("x{} {} {}", name, found.join(" "), cell.name))
}

/// One instance of each gate for every input vector, read in one operating point.
fn gate_deck(cells: &[Subcircuit]) -> Result<String, String> {
    let texts: Vec<&str> = cells.iter().map(|cell| cell.text.as_str()).collect();
    let mut lines = head("* own gates at tt", &texts);
    let mut control = vec![".control".to_string(), "op".to_string()];
    for cell in cells {
        let inputs = inputs(cell);
        for vector in vectors(inputs.len()) {
            let label = label(&cell.name, &vector);
            let mut nodes: Vec<(&str, &str)> =
                inputs.iter().zip(&vector).map(|(&pin, &high)| (pin, if high { "high" } else { "low" })).collect();
            nodes.push(("Y", &label));
            lines.push(wire(cell, &label, &nodes)?);
            control.push(format!("let zd_{0} = v({0})", label));
            control.push(format!("echo \"zd {0} $&zd_{0}\"", label));
        }
    }
    control.extend(["quit".to_string(), ".endc".to_string(), ".end".to_string()]);
    lines.extend(control);
    Ok(lines.join("\n") + "\n")
}

/// Output of the gate on every input vector, each within 5 % of vdd of the rail that its function gives.
fn judge_gate(gate: &Gate, cell: &Subcircuit, values: &HashMap<String, f64>) -> Result<Vec<f64>, String> {
    let mut levels = Vec::new();
    let mut failures = Vec::new();
    for vector in vectors(inputs(cell).len()) {
        let name = label(&cell.name, &vector);
        let wanted = if (gate.function)(&vector) { VDD } else { 0.0 };
        match values.get(&name) {
            Some(&value) => {
                levels.push(value);
                if let Err(failure) = level(&name, value, wanted) {
                    failures.push(failure);
                }
            }
            None => failures.push(format!("no value {}", name)),
        }
    }
    if failures.is_empty() {
        Ok(levels)
    } else {
        Err(failures.join("\n"))
    }
}

/// DC sweep of A with the output read where it equals the input.
fn threshold_deck(cell: &Subcircuit) -> Result<String, String> {
    let mut lines = head("* receiver threshold at tt", &[cell.text.as_str()]);
    lines.push("va a 0 0".to_string());
    lines.push(wire(cell, "receiver", &[("A", "a"), ("Y", "y")])?);
    lines.extend([
        ".control".to_string(),
        format!("dc va 0 {} {}", VDD, SWEEP_STEP),
        "let difference = v(y) - v(a)".to_string(),
        "meas dc threshold when difference=0".to_string(),
        "echo \"zd threshold $&threshold\"".to_string(),
        "quit".to_string(),
        ".endc".to_string(),
        ".end".to_string(),
    ]);
    Ok(lines.join("\n") + "\n")
}

fn read_threshold(text: &str) -> Result<f64, String> {
    values(text)?.get("threshold").copied().ok_or_else(|| "no switching threshold in the output".to_string())
}

fn threshold(test: &str, cell: &Subcircuit) -> Result<f64, String> {
    let text = run(&folder(test), &threshold_deck(cell)?)?;
    read_threshold(&text)
}

fn centred(name: &str, value: f64) -> Result<(), String> {
    let offset = value - VDD / 2.0;
    if offset.abs() <= THRESHOLD_SPAN {
        Ok(())
    } else {
        Err(format!(
            "{} switches at {:.4} V, {:+.1} mV from vdd/2, outside {} mV",
            name,
            value,
            offset * 1000.0,
            THRESHOLD_SPAN * 1000.0
        ))
    }
}

/// Compares each gate device with the driver device that it copies by model, W, L and m.
fn same_devices(gate: &Subcircuit, driver: &Subcircuit, pairs: &[(&str, &str)]) -> Result<(), String> {
    let own = devices(gate)?;
    let original = devices(driver)?;
    let find = |list: &[Device], name: &str| list.iter().find(|device| device.name == name).cloned();
    let size = |device: &Device| (device.model.to_ascii_lowercase(), device.w, device.l, device.m);
    let show = |device: &Device| format!("{} W {} L {} m {}", device.model, device.w, device.l, device.m);

    let mut failures = Vec::new();
    for device in &own {
        if !pairs.iter().any(|(name, _)| *name == device.name) {
            failures.push(format!("{} {} copies no device of {}", gate.name, device.name, driver.name));
        }
    }
    for (name, copied) in pairs {
        match (find(&own, name), find(&original, copied)) {
            (Some(device), Some(source)) if size(&device) == size(&source) => {}
            (Some(device), Some(source)) => failures.push(format!(
                "{} {} is {}, but {} {} is {}",
                gate.name,
                name,
                show(&device),
                driver.name,
                copied,
                show(&source)
            )),
            (None, _) => failures.push(format!("{} has no device {}", gate.name, name)),
            (_, None) => failures.push(format!("{} has no device {}", driver.name, copied)),
        }
    }
    if failures.is_empty() {
        Ok(())
    } else {
        Err(failures.join("\n"))
    }
}

#[test]
fn gates_follow_their_function_on_every_vector() {
    let cells: Vec<Subcircuit> = GATES.iter().map(|gate| own(gate.name, true).subcircuit).collect();
    let deck = gate_deck(&cells).unwrap_or_else(|error| panic!("{}", error));
    let text = run(&folder("gates"), &deck).unwrap_or_else(|error| panic!("{}", error));
    let values = values(&text).unwrap_or_else(|error| panic!("{}", error));

    let mut failures = Vec::new();
    for (gate, cell) in GATES.iter().zip(&cells) {
        match judge_gate(gate, cell, &values) {
            Ok(levels) => {
                let shown: Vec<String> = vectors(inputs(cell).len())
                    .iter()
                    .zip(&levels)
                    .map(|(vector, value)| format!("{} {:.4} V", bits(vector), value))
                    .collect();
                println!("{} at tt, {}: {}", cell.name, inputs(cell).join(" "), shown.join(", "));
            }
            Err(failure) => failures.push(failure),
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn receiver_switches_near_half_vdd() {
    let cell = own("zd_rx_inv", true).subcircuit;
    let value = threshold("receiver", &cell).unwrap_or_else(|error| panic!("{}", error));
    println!("zd_rx_inv at tt: switching threshold {:.4} V, {:+.1} mV from vdd/2", value, (value - VDD / 2.0) * 1000.0);
    centred("zd_rx_inv", value).unwrap_or_else(|failure| panic!("{}", failure));
}

#[test]
fn receivers_just_past_the_threshold_span_fail() {
    for name in ["zd_rx_inv_low", "zd_rx_inv_high"] {
        let cell = case(&format!("{}.spice", name), name, true).subcircuit;
        let value = threshold(name, &cell).unwrap_or_else(|error| panic!("{}", error));
        println!(
            "{} at tt: switching threshold {:.4} V, {:+.1} mV from vdd/2",
            name,
            value,
            (value - VDD / 2.0) * 1000.0
        );
        assert!(centred(name, value).is_err(), "{} passed at {:.4} V", name, value);
        // a case far outside would not show where the limit lies
        assert!((value - VDD / 2.0).abs() < THRESHOLD_SPAN + 0.01, "{} lies far outside at {:.4} V", name, value);
    }
}

#[test]
fn threshold_just_past_the_span_fails() {
    let middle = VDD / 2.0;
    assert!(centred("y", middle + 0.999 * THRESHOLD_SPAN).is_ok());
    assert!(centred("y", middle + 1.001 * THRESHOLD_SPAN).is_err());
    assert!(centred("y", middle - 0.999 * THRESHOLD_SPAN).is_ok());
    assert!(centred("y", middle - 1.001 * THRESHOLD_SPAN).is_err());
}

#[test]
fn missing_or_garbled_threshold_fails() {
    assert_eq!(read_threshold("zd threshold 0.9011\n"), Ok(0.9011));
    assert!(read_threshold("Circuit: x\n").is_err());
    assert!(read_threshold("zd threshold $&threshold\n").is_err());
    assert!(read_threshold("zd threshold\n").is_err());
}

#[test]
fn gate_levels_follow_the_function_or_fail() {
    let cell = Subcircuit {
        name: "nand".to_string(),
        ports: ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(),
        text: String::new(),
    };
    let text = "zd nand_00 1.8\nzd nand_01 1.79\nzd nand_10 1.8\nzd nand_11 0.01\n";
    let good = values(text).unwrap();
    assert_eq!(judge_gate(&GATES[1], &cell, &good), Ok(vec![1.8, 1.79, 1.8, 0.01]));

    // nor's function on nand's levels, one level past the limit, one value missing
    assert!(judge_gate(&GATES[2], &cell, &good).is_err());
    let low = values(&text.replace("nand_01 1.79", &format!("nand_01 {}", VDD * (1.0 - 1.001 * LEVEL_SHARE)))).unwrap();
    assert!(judge_gate(&GATES[1], &cell, &low).unwrap_err().contains("nand_01"));
    let missing = values(&text.replace("zd nand_10 1.8\n", "")).unwrap();
    assert!(judge_gate(&GATES[1], &cell, &missing).unwrap_err().contains("no value nand_10"));
}

#[test]
fn gates_have_the_pre_drive_devices_of_zd_ebufn_4() {
    let driver = own("zd_ebufn_4", false).subcircuit;
    for (name, pairs) in PRE_DRIVE {
        let gate = own(name, true).subcircuit;
        same_devices(&gate, &driver, pairs).unwrap_or_else(|failure| panic!("{}", failure));
        println!("{}: {} devices equal to those of zd_ebufn_4", name, pairs.len());
    }
}

#[test]
fn changed_pre_drive_device_fails() {
    let driver = case("zd_ebufn_4_narrow_nand.spice", "zd_ebufn_4_narrow_nand", false).subcircuit;
    for (name, pairs) in PRE_DRIVE {
        let gate = own(name, true).subcircuit;
        let result = same_devices(&gate, &driver, pairs);
        if name == "zd_nand2_2" {
            let failure = result.expect_err("zd_nand2_2 matched a pre-drive with a narrower nfet");
            assert!(
                failure.contains("zd_ebufn_4_narrow_nand Xnand_enable_n is sky130_fd_pr__nfet_01v8 W 0.55"),
                "{}",
                failure
            );
        } else {
            result.unwrap_or_else(|failure| panic!("{}", failure));
        }
    }
}

#[test]
fn missing_extra_or_garbled_devices_fail() {
    let driver = own("zd_ebufn_4", false).subcircuit;
    let gate = own("zd_inv_2", true).subcircuit;
    let pairs = PRE_DRIVE[0].1;
    assert!(same_devices(&gate, &driver, pairs).is_ok());

    let mut changed = gate.clone();
    changed.text = gate.text.lines().filter(|line| !line.starts_with("Xa_p ")).collect::<Vec<_>>().join("\n");
    assert!(same_devices(&changed, &driver, pairs).unwrap_err().contains("zd_inv_2 has no device Xa_p"));

    changed.text = gate.text.replace(".ends", "Xextra_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends");
    assert!(same_devices(&changed, &driver, pairs).unwrap_err().contains("Xextra_n copies no device"));

    changed.text = gate.text.replace("w=1.0", "w=1.0q");
    assert!(same_devices(&changed, &driver, pairs).unwrap_err().contains("w=1.0q is not a number"));

    let renamed = [("Xa_n", "Xenable_n"), ("Xa_p", "Xenable_pfet")];
    assert!(same_devices(&gate, &driver, &renamed).unwrap_err().contains("zd_ebufn_4 has no device Xenable_pfet"));
}

const AGREE_SHARE: f64 = 0.15;
const TT_LIBERTY: &str = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const ABOUT_ONCE: (f64, f64) = (0.8, 1.25);
const ABOUT_TWICE: (f64, f64) = (1.6, 2.4);

// pull-up and pull-down of each gate over those of zd_inv_2
const RATIOS: [(&str, (f64, f64), (f64, f64)); 2] =
    [("zd_nand2_2", ABOUT_ONCE, ABOUT_TWICE), ("zd_nor2_2", ABOUT_TWICE, ABOUT_ONCE)];

fn own_gate(name: &str, function: &str) -> zone_drift::spec::Gate {
    let expression = zone_drift::function::parse(function).unwrap_or_else(|error| panic!("{}: {}", function, error));
    let inputs = zone_drift::function::sensitise(&expression, &expression.pins())
        .unwrap_or_else(|error| panic!("{}: {}", function, error));
    zone_drift::spec::Gate {
        name: name.to_string(),
        netlist: Path::new(env!("CARGO_MANIFEST_DIR")).join("cells").join(format!("{}.spice", name)),
        function: function.to_string(),
        inputs,
        class: "gate2".to_string(),
        area: zone_drift::spec::Area::Devices,
    }
}

fn bench_label(bench: &Bench) -> String {
    format!("{}_{}", bench.name, bench.input)
}

/// Each bench twice in one operating point, Y forced 0.1 V from the rail that its input drives
/// it to and the other input at its sensitising level.
fn forced_deck(benches: &[Bench]) -> Result<String, String> {
    let mut texts: Vec<&str> = benches.iter().map(|bench| bench.subcircuit.text.as_str()).collect();
    texts.dedup();
    let mut lines = head("* gate on-resistance with Y forced at tt", &texts);
    let mut control = vec![".control".to_string(), "op".to_string()];
    let rail = |high: bool| if high { "high" } else { "low" };
    for bench in benches {
        let label = bench_label(bench);
        for (side, high, forced) in [("down", false, FORCED.to_string()), ("up", true, format!("'{}-{}'", VDD, FORCED))]
        {
            let y = format!("{}_{}", label, side);
            let mut nodes = vec![(bench.input.as_str(), rail(bench.input_for(high))), ("Y", y.as_str())];
            if !bench.enable.is_empty() {
                nodes.push((bench.enable.as_str(), rail(bench.enable_on())));
            }
            lines.push(wire(&bench.subcircuit, &y, &nodes)?);
            lines.push(format!("v{0} {0} 0 {1}", y, forced));
        }
        control.push(format!("let zd_{0}_r_down = -{1}/i(v{0}_down)", label, FORCED));
        control.push(format!("let zd_{0}_r_up = {1}/i(v{0}_up)", label, FORCED));
        control.push(format!("echo \"zd {0}_r_down $&zd_{0}_r_down\"", label));
        control.push(format!("echo \"zd {0}_r_up $&zd_{0}_r_up\"", label));
    }
    control.extend(["quit".to_string(), ".endc".to_string(), ".end".to_string()]);
    lines.extend(control);
    Ok(lines.join("\n") + "\n")
}

fn forced_drive(label: &str, values: &HashMap<String, f64>) -> Result<Drive, String> {
    let take = |side: &str| {
        let name = format!("{}_r_{}", label, side);
        match values.get(&name) {
            Some(&ohms) if ohms > 0.0 => Ok(ohms),
            Some(&ohms) => Err(format!("{} is {} ohm, not positive", name, ohms)),
            None => Err(format!("no value {}", name)),
        }
    };
    Ok(Drive { up: take("up")?, down: take("down")? })
}

/// The larger of the two figures may lie at most 15 % above the smaller.
fn agree(name: &str, pins: f64, forced: f64) -> Result<(), String> {
    let (small, large) = (pins.min(forced), pins.max(forced));
    if pins.is_finite() && forced.is_finite() && small > 0.0 && large <= small * (1.0 + AGREE_SHARE) {
        Ok(())
    } else {
        Err(format!(
            "{}: {:.2} ohm from the pins job and {:.2} ohm with Y forced lie more than {} % apart",
            name,
            pins,
            forced,
            AGREE_SHARE * 100.0
        ))
    }
}

fn ratio_within(name: &str, ratio: f64, (low, high): (f64, f64)) -> Result<(), String> {
    if (low..=high).contains(&ratio) {
        Ok(())
    } else {
        Err(format!("{} is {:.3}, outside {} to {}", name, ratio, low, high))
    }
}

#[test]
fn gate_on_resistance_against_a_second_simulation() {
    let gates = [own_gate("zd_inv_2", "!A"), own_gate("zd_nand2_2", "!(A&B)"), own_gate("zd_nor2_2", "!(A|B)")];
    let mut benches = Vec::new();
    for gate in &gates {
        benches.extend(flow::benches_of(CellSpec::Gate(gate)).unwrap_or_else(|error| panic!("{}", error)));
    }
    let labels: Vec<String> = benches.iter().map(bench_label).collect();
    assert_eq!(labels, ["zd_inv_2_A", "zd_nand2_2_A", "zd_nand2_2_B", "zd_nor2_2_A", "zd_nor2_2_B"]);

    // pins job of each bench
    let build = folder("gate_pins");
    let netlists: Vec<String> = benches.iter().map(|bench| bench.subcircuit.text.clone()).collect();
    let progress = |_: &str| {};
    let pool = Pool::new(1, &progress).unwrap();
    let setup = Setup::reduced(root().join(MODELS), Vec::new(), &build, netlists);
    let setting = Setting { pool: &pool, build: &build, setup, templates: &SHIPPED };
    let corner = Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), temp: 25.0, vdd: VDD };
    let kit = header::read(&root().join(TT_LIBERTY)).unwrap_or_else(|error| panic!("{}", error));
    let levels = Levels::new(&corner, &kit);
    let pins: Vec<Drive> = benches
        .iter()
        .map(|bench| {
            let (pins, _) = flow::measure_pins_with(&setting, &corner, bench, &levels)
                .unwrap_or_else(|error| panic!("{}: {}", bench.bench_name(), error));
            Drive { up: pins.resistance.rise, down: pins.resistance.fall }
        })
        .collect();

    // second simulation with Y forced
    let deck = forced_deck(&benches).unwrap_or_else(|error| panic!("{}", error));
    let text = run(&folder("gate_forced"), &deck).unwrap_or_else(|error| panic!("{}", error));
    let values = values(&text).unwrap_or_else(|error| panic!("{}", error));

    let mut failures = Vec::new();
    for (label, pins) in labels.iter().zip(&pins) {
        let forced = match forced_drive(label, &values) {
            Ok(forced) => forced,
            Err(failure) => {
                failures.push(failure);
                continue;
            }
        };
        for (side, from_pins, from_forced) in [("pull-up", pins.up, forced.up), ("pull-down", pins.down, forced.down)] {
            println!(
                "{} {} at tt: {:.1} ohm from the pins job, {:.1} ohm with Y forced, {:+.1} %",
                label,
                side,
                from_pins,
                from_forced,
                (from_pins / from_forced - 1.0) * 100.0
            );
            if let Err(failure) = agree(&format!("{} {}", label, side), from_pins, from_forced) {
                failures.push(failure);
            }
        }
    }

    // ratios to the inverter
    let inverter = &pins[0];
    for (label, drive) in labels.iter().zip(&pins).skip(1) {
        let (_, up_range, down_range) = RATIOS
            .iter()
            .find(|(name, _, _)| label.starts_with(name))
            .unwrap_or_else(|| panic!("{} has no expected ratio", label));
        for (side, ratio, range) in
            [("pull-up", drive.up / inverter.up, *up_range), ("pull-down", drive.down / inverter.down, *down_range)]
        {
            println!("{} {} over zd_inv_2: {:.3}, expected {} to {}", label, side, ratio, range.0, range.1);
            if let Err(failure) = ratio_within(&format!("{} {} over zd_inv_2", label, side), ratio, range) {
                failures.push(failure);
            }
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn agreement_just_past_the_share_fails() {
    for (pins, forced) in [(1.149, 1.0), (1.0, 1.149), (1149.0, 1000.0), (1000.0, 1149.0)] {
        assert!(agree("r", pins, forced).is_ok(), "{} against {}", pins, forced);
    }
    for (pins, forced) in [(1.151, 1.0), (1.0, 1.151), (1151.0, 1000.0), (1000.0, 1151.0)] {
        assert!(agree("r", pins, forced).is_err(), "{} against {}", pins, forced);
    }
    for (pins, forced) in [(f64::NAN, 1.0), (1.0, f64::NAN), (f64::INFINITY, 1.0), (0.0, 0.0), (-1.0, -1.1)] {
        assert!(agree("r", pins, forced).is_err(), "{} against {}", pins, forced);
    }
}

#[test]
fn ratio_just_past_its_range_fails() {
    for (ratio, range) in [(1.601, ABOUT_TWICE), (2.399, ABOUT_TWICE), (0.801, ABOUT_ONCE), (1.249, ABOUT_ONCE)] {
        assert!(ratio_within("ratio", ratio, range).is_ok(), "{} in {:?}", ratio, range);
    }
    for (ratio, range) in [(1.599, ABOUT_TWICE), (2.401, ABOUT_TWICE), (0.799, ABOUT_ONCE), (1.251, ABOUT_ONCE)] {
        assert!(ratio_within("ratio", ratio, range).is_err(), "{} in {:?}", ratio, range);
    }
    assert!(ratio_within("ratio", f64::NAN, ABOUT_ONCE).is_err());
}

#[test]
fn missing_or_garbled_forced_values_fail() {
    let text = "zd nand_A_r_down 1500\nzd nand_A_r_up 900\n";
    assert_eq!(forced_drive("nand_A", &values(text).unwrap()), Ok(Drive { up: 900.0, down: 1500.0 }));

    let missing = values(&text.replace("zd nand_A_r_up 900\n", "")).unwrap();
    assert_eq!(forced_drive("nand_A", &missing).unwrap_err(), "no value nand_A_r_up");
    assert!(forced_drive("nand_B", &values(text).unwrap()).is_err());
    let reversed = values(&text.replace("r_down 1500", "r_down -1500")).unwrap();
    assert!(forced_drive("nand_A", &reversed).unwrap_err().contains("not positive"));
    assert!(values(&text.replace("r_up 900", "r_up $&zd_nand_A_r_up")).is_err());
    assert!(values(&text.replace("r_up 900", "r_up")).is_err());
}
