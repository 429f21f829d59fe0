use std::collections::HashMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const PROOF_PASSES: &str = "proof: 64 vectors, the mapped netlist equals the RTL";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/mapping").join(name)
}

fn folder(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("mapping").join(test);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap_or_else(|error| panic!("{}: {}", folder.display(), error));
    }
    fs::create_dir_all(&folder).unwrap_or_else(|error| panic!("{}: {}", folder.display(), error));
    folder
}

/// Verilog models and netlists of the own cells: cells/ of the tree, or the folder that CELLS names.
fn cells() -> PathBuf {
    std::env::var_os("CELLS").map(PathBuf::from).unwrap_or_else(|| root().join("cells"))
}

fn map(design: &Path, driver: &Path, gates: &Path, out: &Path) -> Output {
    Command::new("yosys")
        .arg("-q")
        .arg("-c")
        .arg(root().join("synth/map.tcl"))
        .arg("--")
        .args([design, driver, gates, out])
        .env("TMPDIR", out.parent().unwrap())
        .output()
        .expect("yosys runs")
}

fn map_bus(driver: &Path, gates: &Path, out: &Path) -> Output {
    map(&root().join("synth/bus.v"), driver, gates, out)
}

fn proof(synth: &Path, driver: &Path, gates: &Path, out: &Path, cells: &Path) -> Output {
    Command::new(synth.join("mapping.sh"))
        .args([driver, gates, out])
        .env("CELLS", cells)
        .current_dir(root())
        .output()
        .expect("mapping.sh runs")
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn passes(output: &Output) -> String {
    let text = text(output);
    assert!(output.status.success(), "{text}");
    text
}

fn fails_with(output: &Output, wanted: &str) {
    let text = text(output);
    assert!(!output.status.success(), "{text}");
    assert!(text.contains(wanted), "`{text}` lacks `{wanted}`");
}

fn read(path: &Path) -> String {
    fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {}", path.display(), error))
}

/// Port order of a cell's subcircuit in its own netlist, or in the kit's for a kit cell.
fn ports(cell: &str) -> Result<Vec<String>, String> {
    let netlist = if cell.starts_with("sky130_fd_sc_hd__") {
        let kit = std::env::var_os("PDK_ROOT").ok_or("PDK_ROOT is not set")?;
        PathBuf::from(kit).join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    } else {
        cells().join(format!("{cell}.spice"))
    };
    let text = fs::read_to_string(&netlist).map_err(|error| format!("{}: {}", netlist.display(), error))?;
    text.lines()
        .find_map(|line| {
            let mut words = line.split_whitespace();
            let head = words.next()?.eq_ignore_ascii_case(".subckt") && words.next()? == cell;
            head.then(|| words.map(str::to_string).collect())
        })
        .ok_or(format!("{}: no subcircuit {}", netlist.display(), cell))
}

struct Instance {
    cell: String,
    nets: HashMap<String, String>,
}

/// The X lines of a mapped SPICE netlist, each net named by the port of the subcircuit that it meets.
fn instances(spice: &str) -> Result<Vec<Instance>, String> {
    let mut orders: HashMap<String, Vec<String>> = HashMap::new();
    let mut instances = Vec::new();
    for line in spice.lines().filter(|line| line.starts_with('X')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let (cell, nets) = words[1..].split_last().ok_or(format!("`{line}` names no subcircuit"))?;
        if !orders.contains_key(*cell) {
            orders.insert(cell.to_string(), ports(cell)?);
        }
        let order = &orders[*cell];
        if order.len() != nets.len() {
            return Err(format!("`{line}` has {} nets for the {} ports of {cell}", nets.len(), order.len()));
        }
        let nets = order.iter().cloned().zip(nets.iter().map(|net| net.to_string())).collect();
        instances.push(Instance { cell: cell.to_string(), nets });
    }
    Ok(instances)
}

/// Supplies on the power pins and nowhere else, every receiver from line i to q i, and every line
/// driven by bit i of both sources.
fn check_spice(spice: &str) -> Result<(), String> {
    let instances = instances(spice)?;
    let mut sources: HashMap<String, Vec<String>> = HashMap::new();
    for instance in &instances {
        let cell = &instance.cell;
        for (port, net) in &instance.nets {
            let supply = match port.as_str() {
                "VGND" | "VNB" => "vgnd",
                "VPB" | "VPWR" => "vpwr",
                _ if net == "vgnd" || net == "vpwr" => return Err(format!("{cell} has {port} on {net}")),
                _ => continue,
            };
            if net != supply {
                return Err(format!("{cell} has {port} on {net}, not {supply}"));
            }
        }
        let net = |port: &str| instance.nets.get(port).cloned().unwrap_or_default();
        if cell == "zd_rx_inv" {
            let bit = net("A").strip_prefix("lines.").map(str::to_string).ok_or(format!("receiver on {}", net("A")))?;
            if net("Y") != format!("q.{bit}") {
                return Err(format!("receiver of lines.{bit} drives {}", net("Y")));
            }
        }
        if instance.nets.contains_key("TE_B") {
            let bit =
                net("Z").strip_prefix("lines.").map(str::to_string).ok_or(format!("{cell} drives {}", net("Z")))?;
            sources.entry(bit).or_default().push(net("A"));
        }
    }
    if sources.len() != 8 {
        return Err(format!("{} of 8 lines are driven", sources.len()));
    }
    for (bit, mut inputs) in sources {
        inputs.sort();
        if inputs != [format!("d0.{bit}"), format!("d1.{bit}")] {
            return Err(format!("lines.{bit} is driven from {}", inputs.join(", ")));
        }
    }
    Ok(())
}

fn says(fault: &str) -> String {
    let config: toml::Value = toml::from_str(&read(&root().join("signoff/own-ci.toml"))).unwrap();
    let entries = config["fault"].as_array().expect("[[fault]] entries");
    let entry = entries.iter().find(|entry| entry["name"].as_str() == Some(fault)).expect("the fault's entry");
    entry["says"].as_str().expect("says").to_string()
}

fn copy_tree(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(from).unwrap().flatten() {
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            fs::copy(entry.path(), &target).unwrap();
        }
    }
}

// driver choice

#[test]
fn a_library_without_a_tri_state_buffer_fails() {
    let folder = folder("no_buffer");
    let output = map_bus(&case("no_buffer.lib"), &case("gates.lib"), &folder.join("out"));
    fails_with(&output, "no_buffer.lib has no tri-state buffer");
}

/// The kit case's inverting drivers are smaller than its buffer, which is chosen all the same.
#[test]
fn the_kit_buffer_is_chosen_over_smaller_inverting_drivers() {
    let folder = folder("kit_driver");
    let output = map_bus(&case("kit_driver.lib"), &case("gates.lib"), &folder.join("out"));
    assert!(passes(&output).contains("map: driver sky130_fd_sc_hd__ebufn_2 (Z = A, on while TE_B is low)"));
}

#[test]
fn the_smaller_buffer_is_chosen_whichever_it_is() {
    let folder = folder("areas");
    let output = map_bus(&case("buffers.lib"), &case("gates.lib"), &folder.join("first"));
    assert!(passes(&output).contains("map: driver zd_ebufn_4 "));

    let swapped = folder.join("swapped.lib");
    fs::write(&swapped, read(&case("buffers.lib")).replace("area : 268;", "area : 18;")).unwrap();
    let output = map_bus(&swapped, &case("gates.lib"), &folder.join("second"));
    assert!(passes(&output).contains("map: driver zd_ebufn_io "));
}

// inputs

#[test]
fn a_missing_or_garbled_library_fails() {
    let folder = folder("inputs");
    let output = map_bus(&folder.join("absent.lib"), &case("gates.lib"), &folder.join("absent"));
    fails_with(&output, "absent.lib");

    let text = read(&case("gates.lib"));
    let garbled = folder.join("garbled.lib");
    fs::write(&garbled, &text[..text.len() / 2]).unwrap();
    let output = map_bus(&case("gates.lib"), &garbled, &folder.join("garbled"));
    fails_with(&output, "garbled.lib is not a Liberty library");
}

#[test]
fn a_gate_library_without_a_gate_fails_naming_it() {
    let folder = folder("gate");
    let text = read(&case("gates.lib"));
    let start = text.find("  cell (\"zd_nor2_2\")").unwrap();
    let end = start + text[start..].find("\n  }\n").unwrap() + 5;
    let gates = folder.join("gates.lib");
    fs::write(&gates, format!("{}{}", &text[..start], &text[end..])).unwrap();
    let output = map_bus(&case("gates.lib"), &gates, &folder.join("out"));
    fails_with(&output, "gates.lib has no cell zd_nor2_2");
}

#[test]
fn a_cell_of_no_library_fails_naming_it() {
    let folder = folder("flop");
    let output = map(&case("flop.v"), &case("gates.lib"), &case("gates.lib"), &folder.join("out"));
    fails_with(&output, "the mapped design holds cells of no library: $_DFF_P_ (1)");
}

// mapped netlist

/// Sixteen drivers on two enable nets, each net with exactly one inverter of its own.
#[test]
fn each_enable_net_has_exactly_one_inverter() {
    let folder = folder("inverters");
    let out = folder.join("out");
    passes(&map_bus(&case("gates.lib"), &case("gates.lib"), &out));
    let instances = instances(&read(&out.join("bus.spice"))).unwrap_or_else(|error| panic!("{error}"));

    let drivers: Vec<&Instance> = instances.iter().filter(|instance| instance.cell == "zd_ebufn_4").collect();
    assert_eq!(drivers.len(), 16);
    let mut enables: Vec<&String> = drivers.iter().map(|driver| &driver.nets["TE_B"]).collect();
    enables.sort();
    enables.dedup();
    assert_eq!(enables.len(), 2, "{enables:?}");

    let mut inputs = Vec::new();
    for enable in enables {
        let inverters: Vec<&Instance> =
            instances.iter().filter(|instance| instance.cell == "zd_inv_2" && instance.nets["Y"] == *enable).collect();
        assert_eq!(inverters.len(), 1, "{enable}");
        assert_eq!(drivers.iter().filter(|driver| driver.nets["TE_B"] == *enable).count(), 8, "{enable}");
        inputs.push(&inverters[0].nets["A"]);
    }
    assert_ne!(inputs[0], inputs[1]);
}

#[test]
fn spice_lines_follow_the_port_order_of_each_subcircuit() {
    let folder = folder("spice");
    for (name, driver) in [("own", case("gates.lib")), ("kit", case("kit_driver.lib"))] {
        let out = folder.join(name);
        passes(&map_bus(&driver, &case("gates.lib"), &out));
        let spice = read(&out.join("bus.spice"));
        check_spice(&spice).unwrap_or_else(|error| panic!("{name}: {error}"));
    }
}

/// Every cell of synth/blackboxes.v, the unused ones too, has the ports of its subcircuit in their order.
#[test]
fn every_blackbox_has_the_port_order_of_its_subcircuit() {
    let text = read(&root().join("synth/blackboxes.v"));
    let mut count = 0;
    for line in text.lines().filter(|line| line.starts_with("module ")) {
        let cell = line.split_whitespace().nth(1).unwrap();
        let list = &line[line.find('(').unwrap() + 1..line.rfind(')').unwrap()];
        let declared: Vec<&str> =
            list.split(',').map(|port| port.split_whitespace().nth(1).expect("a direction and a name")).collect();
        let order = ports(cell).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(declared, order, "{cell}");
        count += 1;
    }
    assert_eq!(count, 11);
}

/// The SPICE check finds one swapped pair of nets, a lost net and a receiver turned round.
#[test]
fn the_spice_check_fails_on_a_wrong_line() {
    let folder = folder("spice_check");
    let out = folder.join("out");
    passes(&map_bus(&case("gates.lib"), &case("gates.lib"), &out));
    let spice = read(&out.join("bus.spice"));
    check_spice(&spice).unwrap_or_else(|error| panic!("{error}"));

    let receiver = spice.lines().find(|line| line.ends_with(" zd_rx_inv")).unwrap();
    let words: Vec<&str> = receiver.split_whitespace().collect();
    let swaps = [
        words.iter().map(|word| word.replace("vgnd", "vpwr")).collect::<Vec<_>>(),
        [&words[..2], &words[3..]].concat().iter().map(|word| word.to_string()).collect(),
        [&[words[0], words[6]][..], &words[2..6], &[words[1], words[7]]]
            .concat()
            .iter()
            .map(|word| word.to_string())
            .collect(),
    ];
    for swapped in swaps {
        let wrong = spice.replace(receiver, &swapped.join(" "));
        assert!(check_spice(&wrong).is_err(), "{}", swapped.join(" "));
    }
}

// proof

#[test]
fn the_proof_passes_on_the_case_libraries() {
    let folder = folder("proof");
    for (name, driver) in [("own", case("gates.lib")), ("kit", case("kit_driver.lib"))] {
        let output = proof(&root().join("synth"), &driver, &case("gates.lib"), &folder.join(name), &cells());
        assert!(passes(&output).contains(PROOF_PASSES), "{name}");
    }
}

#[test]
fn the_proof_fails_without_a_cell_model() {
    let folder = folder("no_model");
    fs::create_dir_all(folder.join("cells")).unwrap();
    let output = proof(
        &root().join("synth"),
        &case("gates.lib"),
        &case("gates.lib"),
        &folder.join("out"),
        &folder.join("cells"),
    );
    fails_with(&output, "proof: no Verilog model of zd_ebufn_4");
}

/// The fault of signoff/own-ci.toml, planted in a copy of synth/, fails the proof with the line
/// that its entry expects.
#[test]
fn the_proof_fails_on_the_planted_enable_fault() {
    let folder = folder("fault");
    let tree = folder.join("tree");
    copy_tree(&root().join("synth"), &tree.join("synth"));
    let status = Command::new("patch")
        .args(["-p1", "--quiet", "-d"])
        .arg(&tree)
        .arg("-i")
        .arg(root().join("tests/faults/tbuf_enable.patch"))
        .status()
        .expect("patch runs");
    assert!(status.success());

    let output = proof(&tree.join("synth"), &case("gates.lib"), &case("gates.lib"), &folder.join("out"), &cells());
    fails_with(&output, &says("tbuf_enable"));
    assert!(text(&output).contains("proof: 64 of 64 vectors differ"));
}
