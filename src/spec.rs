use std::collections::BTreeMap;
use std::ffi::OsString;
use std::fmt;
use std::fs;
use std::ops::Range;
use std::path::{Path, PathBuf};

use serde::Deserialize;
use toml::Spanned;

use crate::common::{Corner, Level, GATE_OUTPUT};
use crate::function::{self, Sensitised};
use crate::liberty::header;
use crate::liberty::writer::Disable;
use crate::netlist::{self, Netlist};

pub const KITS: [&str; 1] = ["sky130A"];
pub const PROCESSES: [&str; 5] = ["tt", "ff", "ss", "sf", "fs"];
pub const DEFAULT_OPTIONS: [&str; 1] = ["reltol=1e-3"];

// corner limits
const TEMP_C: (f64, f64) = (-40.0, 125.0);
const VDD_V: (f64, f64) = (1.2, 1.95);

const GRID_ENTRIES: (usize, usize) = (2, 12);
const TRANSITION_NS_MAX: f64 = 10.0;
// the upper end takes the whole capacitance of the 50 cm lines that zd_ebufn_io drives
const LOAD_PF: (f64, f64) = (0.0005, 100.0);

// disable bench: at a ratio of 19 the divider alone leaves Z 5 % of vdd off its rail
const PULL_RATIO: (f64, f64) = (20.0, 100.0);
const CHANGE_PCT: (f64, f64) = (2.0, 25.0);
pub const DEFAULT_PULL_RATIO: f64 = 25.0;
pub const DEFAULT_CHANGE_PCT: f64 = 10.0;

#[derive(Debug, Clone)]
pub struct Spec {
    pub file: PathBuf,
    pub kit: Kit,
    pub options: Vec<String>,
    pub corners: Vec<Corner>,
    /// kit Liberty of each corner's own conditions, where the spec names one
    pub corner_headers: BTreeMap<String, PathBuf>,
    pub grids: BTreeMap<String, Grid>,
    pub drivers: Vec<Driver>,
    pub gates: Vec<Gate>,
    pub disable: Disable,
}

#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub models: PathBuf,
    pub header: PathBuf,
    pub lef: PathBuf,
}

/// Index values of one grid class. Every load entry is added to the
/// measured capacitance of the driver's own Z pin.
#[derive(Debug, Clone)]
pub struct Grid {
    pub transition_ns: Vec<f64>,
    pub load_pf: Vec<f64>,
}

#[derive(Debug, Clone)]
pub struct Driver {
    pub name: String,
    pub netlist: PathBuf,
    pub function: String,
    pub input: String,
    pub inverting: bool,
    pub enable: String,
    pub enable_level: Level,
    pub class: String,
    pub area: Area,
}

/// A combinational cell whose output Y is never three-state, such as a pre-driver gate or the
/// receiver. Each input is characterised with the other held at the level that lets it move Y.
#[derive(Debug, Clone)]
pub struct Gate {
    pub name: String,
    pub netlist: PathBuf,
    pub function: String,
    pub inputs: Vec<Sensitised>,
    pub class: String,
    pub area: Area,
}

/// Where a cell's area comes from: the kit's LEF macro, or the devices of its netlist by the
/// rule of `netlist::device_area` for cells that have no layout.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Area {
    Lef,
    Devices,
}

#[derive(Debug, Clone)]
pub struct SpecError {
    pub file: PathBuf,
    pub key: String,
    pub message: String,
}

impl fmt::Display for SpecError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        if self.key.is_empty() {
            write!(f, "{}: {}", self.file.display(), self.message)
        } else {
            write!(f, "{}: {}: {}", self.file.display(), self.key, self.message)
        }
    }
}

impl std::error::Error for SpecError {}

impl Spec {
    pub fn driver(&self, name: &str) -> Option<&Driver> {
        self.drivers.iter().find(|driver| driver.name == name)
    }

    pub fn gate(&self, name: &str) -> Option<&Gate> {
        self.gates.iter().find(|gate| gate.name == name)
    }

    pub fn corner(&self, name: &str) -> Option<&Corner> {
        self.corners.iter().find(|corner| corner.name == name)
    }

    /// Panics if the class is not a grid of this spec, which cannot
    /// happen for the class of a cell taken from it.
    pub fn grid(&self, class: &str) -> &Grid {
        &self.grids[class]
    }

    /// The kit Liberty whose header serves a corner: its own, or `kit.header`.
    pub fn header_of(&self, corner: &str) -> &Path {
        self.corner_headers.get(corner).unwrap_or(&self.kit.header)
    }
}

pub fn read(path: &Path) -> Result<Spec, SpecError> {
    read_with(path, &environment)
}

fn read_with(path: &Path, lookup: &Lookup) -> Result<Spec, SpecError> {
    let text = fs::read_to_string(path).map_err(|error| SpecError {
        file: path.to_path_buf(),
        key: String::new(),
        message: format!("cannot read the spec: {error}"),
    })?;
    parse_with(&text, path, lookup)
}

pub fn parse(text: &str, file: &Path) -> Result<Spec, SpecError> {
    parse_with(text, file, &environment)
}

/// Value of an environment variable named in a path of the spec.
type Lookup = dyn Fn(&str) -> Option<OsString>;

fn environment(name: &str) -> Option<OsString> {
    std::env::var_os(name)
}

fn parse_with(text: &str, file: &Path, lookup: &Lookup) -> Result<Spec, SpecError> {
    let raw: RawSpec = toml::from_str(text).map_err(|error| toml_error(text, file, &error))?;
    let fail = |key: String, message: String| SpecError { file: file.to_path_buf(), key, message };

    // kit
    if !KITS.contains(&raw.kit.name.as_str()) {
        return Err(fail(
            "kit.name".into(),
            format!("unknown kit `{}`, the supported kits are: {}", raw.kit.name, KITS.join(", ")),
        ));
    }
    let kit = Kit {
        models: existing_file(&raw.kit.models, lookup).map_err(|m| fail("kit.models".into(), m))?,
        header: existing_file(&raw.kit.header, lookup).map_err(|m| fail("kit.header".into(), m))?,
        lef: existing_file(&raw.kit.lef, lookup).map_err(|m| fail("kit.lef".into(), m))?,
        name: raw.kit.name,
    };

    // simulator options
    let options = match raw.options {
        Some(words) => words,
        None => DEFAULT_OPTIONS.iter().map(|word| word.to_string()).collect(),
    };
    for (index, word) in options.iter().enumerate() {
        check_option(word).map_err(|m| fail(format!("options[{index}]"), m))?;
    }

    // corners
    if raw.corner.is_empty() {
        return Err(fail("corner".into(), "at least one [[corner]] is required".into()));
    }
    let mut corners: Vec<Corner> = Vec::new();
    let mut corner_headers = BTreeMap::new();
    for (index, corner) in raw.corner.into_iter().enumerate() {
        let key = |field: &str| format!("corner[{index}].{field}");
        check_name(&corner.name).map_err(|m| fail(key("name"), m))?;
        if let Some(first) = corners.iter().position(|other| other.name == corner.name) {
            return Err(fail(key("name"), format!("corner name `{}` is already used by corner[{first}]", corner.name)));
        }
        if !PROCESSES.contains(&corner.process.as_str()) {
            return Err(fail(
                key("process"),
                format!("unknown process `{}`, expected one of: {}", corner.process, PROCESSES.join(", ")),
            ));
        }
        check_range(corner.temp, TEMP_C, "C").map_err(|m| fail(key("temp"), m))?;
        check_range(corner.vdd, VDD_V, "V").map_err(|m| fail(key("vdd"), m))?;
        if let Some(header) = &corner.header {
            let path = existing_file(header, lookup).map_err(|m| fail(key("header"), m))?;
            same_conditions(&path, corner.vdd, corner.temp).map_err(|m| fail(key("header"), m))?;
            corner_headers.insert(corner.name.clone(), path);
        }
        corners.push(Corner { name: corner.name, process: corner.process, temp: corner.temp, vdd: corner.vdd });
    }

    // grids
    if raw.grid.is_empty() {
        return Err(fail("grid".into(), "at least one [grid.CLASS] table is required".into()));
    }
    let mut grids = BTreeMap::new();
    for (class, grid) in raw.grid {
        let key = |field: &str| format!("grid.{class}.{field}");
        check_axis(&grid.transition_ns, transition_entry)
            .map_err(|(entry, m)| fail(entry_key(key("transition_ns"), entry), m))?;
        check_axis(&grid.load_pf, load_entry).map_err(|(entry, m)| fail(entry_key(key("load_pf"), entry), m))?;
        grids.insert(class, Grid { transition_ns: grid.transition_ns, load_pf: grid.load_pf });
    }

    // drivers
    if raw.driver.is_empty() && raw.gate.is_empty() {
        return Err(fail("driver".into(), "at least one [[driver]] or [[gate]] is required".into()));
    }
    let mut drivers: Vec<Driver> = Vec::new();
    for (index, driver) in raw.driver.into_iter().enumerate() {
        let key = |field: &str| format!("driver[{index}].{field}");
        check_name(&driver.name).map_err(|m| fail(key("name"), m))?;
        if let Some(first) = drivers.iter().position(|other| other.name == driver.name) {
            return Err(fail(key("name"), format!("driver name `{}` is already used by driver[{first}]", driver.name)));
        }
        let netlist = existing_file(&driver.netlist, lookup).map_err(|m| fail(key("netlist"), m))?;
        let (input, inverting) = parse_function(&driver.function).map_err(|m| fail(key("function"), m))?;
        check_enable(&driver.enable, &input).map_err(|m| fail(key("enable"), m))?;
        let enable_level = match driver.enable_level.as_str() {
            "high" => Level::High,
            "low" => Level::Low,
            other => return Err(fail(key("enable_level"), format!("unknown level `{other}`, expected high or low"))),
        };
        check_class(&driver.class, &grids).map_err(|m| fail(key("class"), m))?;
        let area = area_of(driver.area.as_deref()).map_err(|m| fail(key("area"), m))?;
        drivers.push(Driver {
            name: driver.name,
            netlist,
            function: driver.function,
            input,
            inverting,
            enable: driver.enable,
            enable_level,
            class: driver.class,
            area,
        });
    }

    // gates
    let mut gates: Vec<Gate> = Vec::new();
    for (index, gate) in raw.gate.into_iter().enumerate() {
        let key = |field: &str| format!("gate[{index}].{field}");
        check_name(&gate.name).map_err(|m| fail(key("name"), m))?;
        if drivers.iter().any(|driver| driver.name == gate.name) || gates.iter().any(|other| other.name == gate.name) {
            return Err(fail(key("name"), format!("cell name `{}` is already used", gate.name)));
        }
        let netlist = existing_file(&gate.netlist, lookup).map_err(|m| fail(key("netlist"), m))?;
        let expression = function::parse(&gate.function).map_err(|m| fail(key("function"), m))?;
        let pins = expression.pins();
        if let Some(pin) =
            pins.iter().find(|pin| pin.eq_ignore_ascii_case(GATE_OUTPUT) || pin.eq_ignore_ascii_case("Z"))
        {
            return Err(fail(key("function"), format!("`{}` uses the output pin {} as an input", gate.function, pin)));
        }
        let inputs = function::sensitise(&expression, &pins).map_err(|m| fail(key("function"), m))?;
        check_class(&gate.class, &grids).map_err(|m| fail(key("class"), m))?;
        let area = area_of(gate.area.as_deref()).map_err(|m| fail(key("area"), m))?;
        gates.push(Gate { name: gate.name, netlist, function: gate.function, inputs, class: gate.class, area });
    }

    // disable bench
    let disable = match raw.disable {
        Some(raw) => {
            let disable = Disable {
                pull_ratio: raw.pull_ratio.unwrap_or(DEFAULT_PULL_RATIO),
                change_pct: raw.change_pct.unwrap_or(DEFAULT_CHANGE_PCT),
            };
            check_range(disable.pull_ratio, PULL_RATIO, "times the on-resistance")
                .map_err(|m| fail("disable.pull_ratio".into(), m))?;
            check_range(disable.change_pct, CHANGE_PCT, "%").map_err(|m| fail("disable.change_pct".into(), m))?;
            disable
        }
        None => Disable { pull_ratio: DEFAULT_PULL_RATIO, change_pct: DEFAULT_CHANGE_PCT },
    };

    Ok(Spec { file: file.to_path_buf(), kit, options, corners, corner_headers, grids, drivers, gates, disable })
}

/// A corner's own kit Liberty must be made at the corner's supply and temperature.
pub fn same_conditions(path: &Path, vdd: f64, temp: f64) -> Result<(), String> {
    let nominal = header::read_nominal(path).map_err(|error| error.to_string())?;
    let agrees = |a: f64, b: f64| (a - b).abs() <= 1e-6 * a.abs().max(b.abs()).max(1.0);
    if !agrees(nominal.voltage, vdd) || !agrees(nominal.temperature, temp) {
        return Err(format!(
            "{} is made at {} V and {} C, the corner at {} V and {} C",
            path.display(),
            nominal.voltage,
            nominal.temperature,
            vdd,
            temp
        ));
    }
    Ok(())
}

/// Refusals of a check that goes on past the first, one a line in spec order.
#[derive(Debug, Clone)]
pub struct SpecErrors(pub Vec<SpecError>);

impl fmt::Display for SpecErrors {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let lines: Vec<String> = self.0.iter().map(SpecError::to_string).collect();
        f.write_str(&lines.join("\n"))
    }
}

impl std::error::Error for SpecErrors {}

/// Checks every driver against its netlist and the kit LEF before anything is simulated. The
/// subcircuit must exist with the function's input pin, the enable pin and Z among its ports,
/// and the cell must have a LEF macro. Each netlist and the LEF are read once.
pub fn check_drivers(spec: &Spec) -> Result<(), SpecErrors> {
    check_drivers_reading(spec, &mut |path| fs::read_to_string(path).map_err(|error| error.to_string()))
}

fn check_drivers_reading(spec: &Spec, read: &mut dyn FnMut(&Path) -> Result<String, String>) -> Result<(), SpecErrors> {
    let fail = |key: String, message: String| SpecError { file: spec.file.clone(), key, message };
    let mut errors = Vec::new();

    let lef = match read(&spec.kit.lef) {
        Ok(text) => Some(text),
        Err(error) => {
            errors.push(fail("kit.lef".into(), format!("cannot read {}: {error}", spec.kit.lef.display())));
            None
        }
    };

    let mut netlists: BTreeMap<&Path, Result<Netlist, String>> = BTreeMap::new();
    for (index, driver) in spec.drivers.iter().enumerate() {
        let key = |field: &str| format!("driver[{index}].{field}");
        let path = driver.netlist.as_path();
        let netlist = netlists.entry(path).or_insert_with(|| {
            read(path)
                .map_err(|error| format!("cannot read {}: {error}", path.display()))
                .and_then(|text| Netlist::parse(&text, path))
        });

        // ports match exactly, as the bench maps them
        match netlist {
            Err(message) => errors.push(fail(key("netlist"), message.clone())),
            Ok(netlist) => match netlist.subcircuit(&driver.name) {
                Err(message) => errors.push(fail(key("name"), message)),
                Ok(subcircuit) => {
                    let ports = subcircuit.ports.join(" ");
                    let missing = |pin: &str| !subcircuit.ports.iter().any(|port| port == pin);
                    let not_a_port = |pin: &str| {
                        format!("pin {pin} is not a port of {} in {} (ports: {ports})", driver.name, path.display())
                    };
                    if missing(&driver.input) {
                        errors.push(fail(key("function"), not_a_port(&driver.input)));
                    }
                    if missing(&driver.enable) {
                        errors.push(fail(key("enable"), not_a_port(&driver.enable)));
                    }
                    if missing("Z") {
                        errors.push(fail(
                            key("name"),
                            format!("{} in {} has no output port Z (ports: {ports})", driver.name, path.display()),
                        ));
                    }
                }
            },
        }

        match driver.area {
            Area::Lef => {
                if let Some(text) = &lef {
                    if let Err(message) = netlist::lef_area(text, &driver.name, &spec.kit.lef) {
                        errors.push(fail(key("name"), message));
                    }
                }
            }
            Area::Devices => {
                if let Some(Ok(netlist)) = netlists.get(path) {
                    if let Err(message) =
                        netlist.subcircuit(&driver.name).and_then(|found| netlist::device_area(&found))
                    {
                        errors.push(fail(key("area"), message));
                    }
                }
            }
        }
    }

    for (index, gate) in spec.gates.iter().enumerate() {
        let key = |field: &str| format!("gate[{index}].{field}");
        let path = gate.netlist.as_path();
        let netlist = netlists.entry(path).or_insert_with(|| {
            read(path)
                .map_err(|error| format!("cannot read {}: {error}", path.display()))
                .and_then(|text| Netlist::parse(&text, path))
        });
        let subcircuit = match netlist {
            Err(message) => {
                errors.push(fail(key("netlist"), message.clone()));
                continue;
            }
            Ok(netlist) => match netlist.subcircuit(&gate.name) {
                Err(message) => {
                    errors.push(fail(key("name"), message));
                    continue;
                }
                Ok(subcircuit) => subcircuit,
            },
        };

        // every port is an input of the function, Y or a kit supply, and each of those is a port
        let ports = subcircuit.ports.join(" ");
        for input in &gate.inputs {
            if !subcircuit.ports.contains(&input.pin) {
                errors.push(fail(
                    key("function"),
                    format!("pin {} is not a port of {} in {} (ports: {ports})", input.pin, gate.name, path.display()),
                ));
            }
        }
        if !subcircuit.ports.iter().any(|port| port == GATE_OUTPUT) {
            errors.push(fail(
                key("name"),
                format!("{} in {} has no output port {GATE_OUTPUT} (ports: {ports})", gate.name, path.display()),
            ));
        }
        for port in &subcircuit.ports {
            let known = SUPPLIES.contains(&port.as_str())
                || port == GATE_OUTPUT
                || gate.inputs.iter().any(|input| &input.pin == port);
            if !known {
                errors.push(fail(
                    key("function"),
                    format!(
                        "port {port} of {} is neither an input of the function, {GATE_OUTPUT} nor a supply",
                        gate.name
                    ),
                ));
            }
        }

        let area = match gate.area {
            Area::Lef => match &lef {
                Some(text) => netlist::lef_area(text, &gate.name, &spec.kit.lef).map(|_| ()),
                None => Ok(()),
            },
            Area::Devices => netlist::device_area(&subcircuit).map(|_| ()),
        };
        if let Err(message) = area {
            errors.push(fail(key("area"), message));
        }
    }

    if errors.is_empty() {
        Ok(())
    } else {
        Err(SpecErrors(errors))
    }
}

/// Supply ports of the kit's cells, which the bench ties to its rails.
pub const SUPPLIES: [&str; 4] = ["VGND", "VNB", "VPB", "VPWR"];

#[derive(Deserialize)]
#[serde(deny_unknown_fields, expecting = "a table")]
struct RawSpec {
    kit: RawKit,
    options: Option<Vec<String>>,
    #[serde(default)]
    corner: Vec<RawCorner>,
    #[serde(default)]
    grid: BTreeMap<String, RawGrid>,
    #[serde(default)]
    driver: Vec<RawDriver>,
    #[serde(default)]
    gate: Vec<RawGate>,
    disable: Option<RawDisable>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields, expecting = "a table")]
struct RawDisable {
    pull_ratio: Option<f64>,
    change_pct: Option<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields, expecting = "a table")]
struct RawKit {
    name: String,
    models: String,
    header: String,
    lef: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields, expecting = "a table")]
struct RawCorner {
    name: String,
    process: String,
    temp: f64,
    vdd: f64,
    header: Option<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields, expecting = "a table")]
struct RawGrid {
    transition_ns: Vec<f64>,
    load_pf: Vec<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields, expecting = "a table")]
struct RawDriver {
    name: String,
    netlist: String,
    function: String,
    enable: String,
    enable_level: String,
    class: String,
    area: Option<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields, expecting = "a table")]
struct RawGate {
    name: String,
    netlist: String,
    function: String,
    class: String,
    area: Option<String>,
}

// value checks

fn check_class(class: &str, grids: &BTreeMap<String, Grid>) -> Result<(), String> {
    if grids.contains_key(class) {
        return Ok(());
    }
    let classes: Vec<&str> = grids.keys().map(String::as_str).collect();
    Err(format!("no grid class `{}`, the spec defines: {}", class, classes.join(", ")))
}

fn area_of(source: Option<&str>) -> Result<Area, String> {
    match source {
        None | Some("lef") => Ok(Area::Lef),
        Some("devices") => Ok(Area::Devices),
        Some(other) => Err(format!("unknown area source `{other}`, expected lef or devices")),
    }
}

fn is_name(text: &str) -> bool {
    !text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

fn is_identifier(text: &str) -> bool {
    text.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_') && is_name(text)
}

fn check_name(name: &str) -> Result<(), String> {
    if is_name(name) {
        Ok(())
    } else {
        Err(format!("`{name}` must be made of letters, digits and underscores"))
    }
}

fn check_range(value: f64, (low, high): (f64, f64), unit: &str) -> Result<(), String> {
    if !value.is_finite() {
        return Err(format!("{value} is not a finite number, the range is {low} to {high} {unit}"));
    }
    if value < low || value > high {
        return Err(format!("{value} is outside the range {low} to {high} {unit}"));
    }
    Ok(())
}

/// Sets an option on the command line: it replaces the spec's option of the same name or is added.
pub fn set_option(spec: &mut Spec, word: &str) -> Result<(), String> {
    check_option(word).map_err(|message| format!("--option {word}: {message}"))?;
    let name = |word: &str| word.split_once('=').map_or(word, |(name, _)| name).to_string();
    spec.options.retain(|option| name(option) != name(word));
    spec.options.push(word.to_string());
    Ok(())
}

fn check_option(word: &str) -> Result<(), String> {
    let (name, value) = match word.split_once('=') {
        Some((name, value)) => (name, Some(value)),
        None => (word, None),
    };
    let name_ok = !name.is_empty() && name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
    let value_ok = value.is_none_or(|value| !value.is_empty() && !value.chars().any(char::is_whitespace));
    if !name_ok || !value_ok {
        return Err(format!(
            "`{word}` is not an option word, expected name or name=value with the name in \
             lower-case letters, digits and underscores and the value without spaces"
        ));
    }
    // a deck's .temp card overrides the option whichever comes first
    if name.eq_ignore_ascii_case("temp") {
        return Err("temp is set by each corner's .temp card, which overrides the option in ngspice 45".into());
    }
    match (ngspice_option(name), value) {
        (None, _) => Err(format!("ngspice 45 has no option {name}")),
        (Some(Takes::Nothing), Some(_)) => {
            Err(format!("ngspice 45 option {name} is a flag and takes no value, write `{name}` alone"))
        }
        (Some(Takes::Nothing), None) => Ok(()),
        (Some(_), None) => Err(format!("ngspice 45 option {name} takes a value, write `{name}=VALUE`")),
        (Some(takes), Some(value)) => {
            option_value(takes, value).map_err(|message| format!("{name}={value}: {message}"))
        }
    }
}

/// Checks an option's value for its type and range, because ngspice 45 only refuses a bad value
/// once the deck runs.
fn option_value(takes: Takes, value: &str) -> Result<(), String> {
    match takes {
        Takes::Nothing => Ok(()),
        Takes::Real { low, low_included, high } => {
            let number = spice_number(value).ok_or("the value is not a number")?;
            let above_low = number > low || (low_included && number == low);
            if above_low && number <= high {
                return Ok(());
            }
            let lowest = if low_included { format!("at least {low}") } else { format!("above {low}") };
            let highest = if high.is_finite() { format!(" and at most {high}") } else { String::new() };
            Err(format!("the value must be {lowest}{highest}"))
        }
        Takes::Count(least, most) => {
            let count: i64 = value.parse().map_err(|_| "the value is not a whole number")?;
            if (least..=most).contains(&count) {
                Ok(())
            } else {
                Err(format!("the value must be a whole number from {least} to {most}"))
            }
        }
        Takes::Word(words) => {
            if words.contains(&value.to_ascii_lowercase().as_str()) {
                Ok(())
            } else {
                Err(format!("the value must be one of {}", words.join(", ")))
            }
        }
    }
}

/// A number as SPICE writes it: a decimal with an optional exponent and scale factor.
fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (digits, suffix) = lower.split_at(split);
    let scale = match suffix {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "mil" => 25.4e-6,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    };
    let number: f64 = digits.parse().ok()?;
    Some(number * scale).filter(|value| value.is_finite())
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Takes {
    Nothing,
    /// a SPICE number above the low end, or from it where it is included, and at most the high end
    Real {
        low: f64,
        low_included: bool,
        high: f64,
    },
    /// a whole number from the first to the second
    Count(i64, i64),
    Word(&'static [&'static str]),
}

const POSITIVE: Takes = Takes::Real { low: 0.0, low_included: false, high: f64::INFINITY };
const NON_NEGATIVE: Takes = Takes::Real { low: 0.0, low_included: true, high: f64::INFINITY };
const FRACTION: Takes = Takes::Real { low: 0.0, low_included: false, high: 1.0 };
const CELSIUS: Takes = Takes::Real { low: -273.15, low_included: false, high: f64::INFINITY };

// Options of a `.options` line in ngspice 45, which ignores any other name without a word.
// Sources: the settable entries of the option table of the circuit options analysis (OPTtbl,
// as built with XSPICE and KLU) and the front end's if_option in the ngspice 45 sources, and
// the front-end options in section "Simulator Variables (.options)" of chapter "Analyses and
// Output Control (batch mode)" in the ngspice User's Manual. The SPICE2 names itl3, itl5,
// cptime, limpts, limtim, lvlcod, lvltim and numdgt are left out, because they set nothing in
// the simulation.
//
// A flag is refused with a value, because ngspice 45 reads one inconsistently (`sparse=0`
// selects KLU, `autostop=1` and `interp=1` do nothing). An option that takes a value is
// refused without one, because ngspice 45 then keeps the default.
const NGSPICE_OPTIONS: [(&str, Takes); 70] = [
    // circuit options analysis
    ("absdv", POSITIVE),
    ("abstol", POSITIVE),
    ("autopartial", Takes::Nothing),
    ("badmos3", Takes::Nothing),
    ("bypass", Takes::Count(0, 1)),
    ("chgtol", POSITIVE),
    ("convabsstep", POSITIVE),
    ("convlimit", Takes::Nothing),
    ("convstep", POSITIVE),
    ("copynodesets", Takes::Nothing),
    ("cshunt", NON_NEGATIVE),
    ("defad", NON_NEGATIVE),
    ("defas", NON_NEGATIVE),
    ("defl", POSITIVE),
    ("defm", POSITIVE),
    ("defw", POSITIVE),
    ("epsmin", POSITIVE),
    ("gmin", NON_NEGATIVE),
    ("gminfactor", POSITIVE),
    ("gminsteps", Takes::Count(0, 1000)),
    ("gshunt", NON_NEGATIVE),
    ("indverbosity", Takes::Count(0, 2)),
    ("itl1", Takes::Count(1, 1_000_000)),
    ("itl2", Takes::Count(1, 1_000_000)),
    ("itl4", Takes::Count(1, 1_000_000)),
    ("itl6", Takes::Count(0, 1000)),
    ("keepopinfo", Takes::Nothing),
    ("klu", Takes::Nothing),
    ("klu_memgrow_factor", POSITIVE),
    ("maxevtiter", Takes::Count(1, 1_000_000)),
    ("maxopalter", Takes::Count(1, 1_000_000)),
    ("maxord", Takes::Count(1, 6)),
    ("method", Takes::Word(&["gear", "trap", "trapezoidal"])),
    ("minbreak", NON_NEGATIVE),
    ("nodedamping", Takes::Nothing),
    ("noopac", Takes::Nothing),
    ("noopalter", Takes::Nothing),
    ("noopiter", Takes::Nothing),
    ("oldlimit", Takes::Nothing),
    ("pivrel", FRACTION),
    ("pivtol", POSITIVE),
    ("ramptime", NON_NEGATIVE),
    ("reldv", POSITIVE),
    ("reltol", FRACTION),
    ("rshunt", POSITIVE),
    ("sparse", Takes::Nothing),
    ("srcsteps", Takes::Count(0, 1000)),
    ("temp", CELSIUS),
    ("tnom", CELSIUS),
    ("trtol", POSITIVE),
    ("trytocompact", Takes::Nothing),
    ("vntol", POSITIVE),
    ("xmu", Takes::Real { low: 0.0, low_included: true, high: 0.5 }),
    // front end
    ("acct", Takes::Nothing),
    ("autostop", Takes::Nothing),
    ("interp", Takes::Nothing),
    ("list", Takes::Nothing),
    ("maxwarns", Takes::Count(0, 1_000_000)),
    ("noacct", Takes::Nothing),
    ("node", Takes::Nothing),
    ("noinit", Takes::Nothing),
    ("nomod", Takes::Nothing),
    ("nopage", Takes::Nothing),
    ("norefvalue", Takes::Nothing),
    ("opts", Takes::Nothing),
    ("savecurrents", Takes::Nothing),
    ("scale", POSITIVE),
    ("seed", Takes::Count(0, 4_294_967_295)),
    ("seedinfo", Takes::Nothing),
    ("warn", Takes::Count(0, 1)),
];

fn ngspice_option(name: &str) -> Option<Takes> {
    NGSPICE_OPTIONS.iter().find(|(known, _)| known.eq_ignore_ascii_case(name)).map(|&(_, takes)| takes)
}

fn transition_entry(value: f64) -> Result<(), String> {
    if value.is_finite() && value > 0.0 && value <= TRANSITION_NS_MAX {
        Ok(())
    } else {
        Err(format!("{value} must be above 0 and at most {TRANSITION_NS_MAX} ns"))
    }
}

fn load_entry(value: f64) -> Result<(), String> {
    check_range(value, LOAD_PF, "pF")
}

/// Checks the entry count, every entry, and that entries strictly increase.
/// An error carries the index of the entry at fault, or None for the count.
fn check_axis(values: &[f64], entry: fn(f64) -> Result<(), String>) -> Result<(), (Option<usize>, String)> {
    let (fewest, most) = GRID_ENTRIES;
    if values.len() < fewest || values.len() > most {
        return Err((None, format!("the count of entries is {}, outside the range {fewest} to {most}", values.len())));
    }
    for (index, &value) in values.iter().enumerate() {
        entry(value).map_err(|m| (Some(index), m))?;
        if index > 0 && value <= values[index - 1] {
            return Err((
                Some(index),
                format!(
                    "{value} does not exceed the entry before it ({}), entries must strictly increase",
                    values[index - 1]
                ),
            ));
        }
    }
    Ok(())
}

fn entry_key(key: String, entry: Option<usize>) -> String {
    match entry {
        Some(index) => format!("{key}[{index}]"),
        None => key,
    }
}

fn parse_function(function: &str) -> Result<(String, bool), String> {
    let (pin, inverting) = match function.strip_prefix('!') {
        Some(pin) => (pin, true),
        None => (function, false),
    };
    if !is_identifier(pin) {
        return Err(format!("`{function}` is not a function, expected PIN or !PIN"));
    }
    if pin.eq_ignore_ascii_case("Z") {
        return Err(format!("`{function}` uses the output pin Z as its input"));
    }
    Ok((pin.to_string(), inverting))
}

// pins are compared without case because SPICE node names ignore it
fn check_enable(enable: &str, input: &str) -> Result<(), String> {
    if !is_identifier(enable) {
        return Err(format!("`{enable}` is not a pin name"));
    }
    if enable.eq_ignore_ascii_case(input) {
        return Err(format!("`{enable}` is also the input pin of the function"));
    }
    if enable.eq_ignore_ascii_case("Z") {
        return Err(format!("`{enable}` is the output pin"));
    }
    Ok(())
}

// paths

fn existing_file(text: &str, lookup: &Lookup) -> Result<PathBuf, String> {
    let path = expand(text, lookup)?;
    match fs::metadata(&path) {
        Ok(metadata) if metadata.is_file() => Ok(path),
        Ok(_) => Err(format!("{} is not a file", path.display())),
        Err(error) => Err(format!("cannot open {}: {error}", path.display())),
    }
}

/// Replaces `$NAME` and `${NAME}` with the value from `lookup`.
fn expand(text: &str, lookup: impl Fn(&str) -> Option<OsString>) -> Result<PathBuf, String> {
    let mut path = OsString::new();
    let mut rest = text;
    while let Some(dollar) = rest.find('$') {
        path.push(&rest[..dollar]);
        let after = &rest[dollar + 1..];
        let (name, tail) = match after.strip_prefix('{') {
            Some(braced) => {
                let close = braced.find('}').ok_or_else(|| format!("`${{` has no closing `}}` in `{text}`"))?;
                (&braced[..close], &braced[close + 1..])
            }
            None => {
                let end = after.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).unwrap_or(after.len());
                after.split_at(end)
            }
        };
        if !is_identifier(name) {
            return Err(format!("`$` is not followed by a variable name in `{text}`"));
        }
        let value = lookup(name).ok_or_else(|| format!("environment variable {name} is not set (in `{text}`)"))?;
        path.push(value);
        rest = tail;
    }
    path.push(rest);
    Ok(PathBuf::from(path))
}

// locating toml errors

/// Outline of the spec's tables, read only to name the table in which a
/// deserialization error lies.
#[derive(Deserialize)]
struct Outline {
    kit: Option<Spanned<toml::Value>>,
    #[serde(default)]
    corner: Vec<Spanned<toml::Value>>,
    #[serde(default)]
    grid: BTreeMap<String, Spanned<toml::Value>>,
    #[serde(default)]
    driver: Vec<Spanned<toml::Value>>,
    #[serde(default)]
    gate: Vec<Spanned<toml::Value>>,
    disable: Option<Spanned<toml::Value>>,
}

fn toml_error(text: &str, file: &Path, error: &toml::de::Error) -> SpecError {
    let mut message: Vec<&str> = error.message().lines().map(str::trim).collect();
    message.retain(|line| !line.is_empty());
    let message = message.join(", ");
    let Some((span, before)) = error.span().and_then(|span| Some((span.clone(), text.get(..span.start)?))) else {
        return SpecError { file: file.to_path_buf(), key: String::new(), message };
    };
    let line = before.matches('\n').count() + 1;
    let line_start = before.rfind('\n').map_or(0, |at| at + 1);
    let column = before[line_start..].chars().count() + 1;

    // a syntax error has no key, only a place
    let key = if text.parse::<toml::Table>().is_ok() { key_at(text, &span) } else { String::new() };
    SpecError { file: file.to_path_buf(), key, message: format!("line {line}, column {column}: {message}") }
}

fn key_at(text: &str, span: &Range<usize>) -> String {
    let (table, table_start) = table_at(text, span.start).unwrap_or_default();
    match field_at(text, span, table_start) {
        Some(field) if table.is_empty() => field,
        Some(field) => format!("{table}.{field}"),
        None => table,
    }
}

fn table_at(text: &str, offset: usize) -> Option<(String, usize)> {
    let outline: Outline = toml::from_str(text).ok()?;
    let contains = |span: Range<usize>| span.contains(&offset) || span.start == offset;
    let mut tables: Vec<(String, Range<usize>)> = Vec::new();
    if let Some(kit) = &outline.kit {
        tables.push(("kit".into(), kit.span()));
    }
    if let Some(disable) = &outline.disable {
        tables.push(("disable".into(), disable.span()));
    }
    for (index, corner) in outline.corner.iter().enumerate() {
        tables.push((format!("corner[{index}]"), corner.span()));
    }
    for (class, grid) in &outline.grid {
        tables.push((format!("grid.{class}"), grid.span()));
    }
    for (index, driver) in outline.driver.iter().enumerate() {
        tables.push((format!("driver[{index}]"), driver.span()));
    }
    for (index, gate) in outline.gate.iter().enumerate() {
        tables.push((format!("gate[{index}]"), gate.span()));
    }
    tables.into_iter().find(|(_, span)| contains(span.clone())).map(|(name, span)| (name, span.start))
}

/// The key of the error span. That is the span itself when it covers a key
/// (an unknown field), otherwise the key assigned last before the span on
/// its line, skipping `=` inside quoted strings.
fn field_at(text: &str, span: &Range<usize>, table_start: usize) -> Option<String> {
    let is_key_char = |c: char| c.is_ascii_alphanumeric() || c == '_' || c == '-';
    let spanned = text.get(span.clone())?;
    if !spanned.is_empty()
        && spanned.chars().all(is_key_char)
        && text[span.end..].trim_start_matches([' ', '\t']).starts_with(['=', '.'])
    {
        return Some(spanned.to_string());
    }

    let line_start = text[..span.start].rfind('\n').map_or(0, |at| at + 1);
    let start = line_start.max(table_start);
    let segment = &text[start..span.start];
    let mut quote = None;
    let mut escaped = false;
    let mut equals = None;
    for (at, c) in segment.char_indices() {
        match quote {
            Some('"') if escaped => escaped = false,
            Some('"') if c == '\\' => escaped = true,
            Some(open) if c == open => quote = None,
            Some(_) => {}
            None if c == '"' || c == '\'' => quote = Some(c),
            None if c == '=' => equals = Some(at),
            None => {}
        }
    }
    let before = segment[..equals?].trim_end();
    let key_start = before.rfind(|c: char| !is_key_char(c)).map_or(0, |at| at + 1);
    let key = &before[key_start..];
    (!key.is_empty()).then(|| key.to_string())
}

#[cfg(test)]
mod tests {
    #[test]
    fn an_option_on_the_command_line_replaces_the_spec_one() {
        let mut spec = accepts(&[]);
        set_option(&mut spec, "reltol=1e-4").unwrap();
        assert_eq!(spec.options, vec!["reltol=1e-4".to_string()]);
        set_option(&mut spec, "klu").unwrap();
        assert_eq!(spec.options, vec!["reltol=1e-4".to_string(), "klu".to_string()]);
        for (word, message) in [
            ("temp=30", "temp is set"),
            ("nokit_option=1", "has no option"),
            ("reltol", "takes a value"),
            ("reltol=1e-4 x", "not an option word"),
        ] {
            let error = set_option(&mut spec, word).unwrap_err();
            assert!(error.starts_with(&format!("--option {word}:")) && error.contains(message), "{error}");
        }
        assert_eq!(spec.options, vec!["reltol=1e-4".to_string(), "klu".to_string()]);
    }

    use super::*;

    const CASE: &str = "inline.toml";
    const SPEC: &str = include_str!("../tests/cases/spec/tristate.toml");

    const CORNER_0: &str = "[[corner]]
name = \"tt_025C_1v80\"
process = \"tt\"
temp = 25
vdd = 1.8
";
    const CORNER_1: &str = "[[corner]]
name = \"ss_100C_1v60\"
process = \"ss\"
temp = 100.0
vdd = 1.6
";
    const GRID: &str = "[grid.anchor]
transition_ns = [0.01, 0.04, 0.15, 0.5, 1.5]
load_pf = [0.0005, 0.004, 0.016, 0.06, 0.24]
";
    const TRANSITIONS: &str = "transition_ns = [0.01, 0.04, 0.15, 0.5, 1.5]";
    const LOADS: &str = "load_pf = [0.0005, 0.004, 0.016, 0.06, 0.24]";

    // the kit of tests/cases/kit stands in for the PDK
    fn made_up_kit(name: &str) -> Option<OsString> {
        match name {
            "PDK_ROOT" => Some(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/kit").into()),
            _ => std::env::var_os(name),
        }
    }

    fn edited(edits: &[(&str, &str)]) -> String {
        let mut text = SPEC.to_string();
        for (from, to) in edits {
            assert_eq!(text.matches(from).count(), 1, "`{from}` must occur once in the base spec");
            text = text.replacen(from, to, 1);
        }
        text
    }

    fn accepts(edits: &[(&str, &str)]) -> Spec {
        parse_with(&edited(edits), Path::new(CASE), &made_up_kit).unwrap_or_else(|error| panic!("{error}"))
    }

    fn rejects(edits: &[(&str, &str)], key: &str, words: &[&str]) -> SpecError {
        rejects_text(&edited(edits), key, words)
    }

    fn rejects_text(text: &str, key: &str, words: &[&str]) -> SpecError {
        let error = match parse_with(text, Path::new(CASE), &made_up_kit) {
            Ok(_) => panic!("accepted a spec that must fail at `{key}`"),
            Err(error) => error,
        };
        let shown = error.to_string();
        assert_eq!(error.file, Path::new(CASE), "{shown}");
        assert_eq!(error.key, key, "{shown}");
        let lead = if key.is_empty() { format!("{CASE}: ") } else { format!("{CASE}: {key}: ") };
        assert!(shown.starts_with(&lead), "{shown}");
        for word in words {
            assert!(shown.contains(word), "`{word}` missing from: {shown}");
        }
        error
    }

    fn list(values: impl Iterator<Item = f64>) -> String {
        let values: Vec<String> = values.map(|value| value.to_string()).collect();
        format!("[{}]", values.join(", "))
    }

    fn steps(count: usize, step: f64) -> String {
        list((1..=count).map(|index| index as f64 * step))
    }

    // valid specs

    #[test]
    fn reads_the_case_file() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spec/tristate.toml");
        let spec = read_with(&path, &made_up_kit).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(spec.file, path);
        assert_eq!(spec.kit.name, "sky130A");
        assert!(spec.kit.models.ends_with("sky130A/libs.tech/combined/sky130.lib.spice"));
        assert!(spec.kit.models.is_absolute());
        assert!(spec.kit.header.ends_with("sky130_fd_sc_hd__tt_025C_1v80.lib"));
        assert!(spec.kit.lef.ends_with("sky130_fd_sc_hd.lef"));
        assert_eq!(spec.options, vec!["reltol=1e-3".to_string()]);

        let tt = spec.corner("tt_025C_1v80").expect("corner tt_025C_1v80");
        assert_eq!((tt.process.as_str(), tt.temp, tt.vdd), ("tt", 25.0, 1.8));
        let ss = spec.corner("ss_100C_1v60").expect("corner ss_100C_1v60");
        assert_eq!((ss.process.as_str(), ss.temp, ss.vdd), ("ss", 100.0, 1.6));
        assert!(spec.corner("ff_n40C_1v95").is_none());

        let buffer = spec.driver("sky130_fd_sc_hd__ebufn_2").expect("ebufn_2");
        assert_eq!(buffer.input, "A");
        assert!(!buffer.inverting);
        assert_eq!(buffer.enable, "TE_B");
        assert_eq!(buffer.enable_level, Level::Low);
        assert!(buffer.netlist.ends_with("sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"));
        let inverter = spec.driver("sky130_fd_sc_hd__einvp_2").expect("einvp_2");
        assert_eq!(inverter.function, "!A");
        assert_eq!(inverter.input, "A");
        assert!(inverter.inverting);
        assert_eq!(inverter.enable_level, Level::High);
        assert_eq!(inverter.netlist, buffer.netlist);
        assert!(spec.driver("sky130_fd_sc_hd__ebufn_1").is_none());

        let grid = spec.grid(&buffer.class);
        assert_eq!(grid.transition_ns, vec![0.01, 0.04, 0.15, 0.5, 1.5]);
        assert_eq!(grid.load_pf, vec![0.0005, 0.004, 0.016, 0.06, 0.24]);
    }

    #[test]
    fn missing_spec_file() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spec/absent.toml");
        let error = read(&path).expect_err("a missing spec must fail");
        assert_eq!(error.file, path);
        assert!(error.to_string().starts_with(&path.display().to_string()), "{error}");
        assert!(error.to_string().contains("cannot read"), "{error}");
    }

    #[test]
    fn options_given() {
        let spec = accepts(&[("[kit]", "options = [\"reltol=1e-4\", \"method=gear\", \"klu\"]\n\n[kit]")]);
        assert_eq!(spec.options, vec!["reltol=1e-4", "method=gear", "klu"]);
    }

    #[test]
    fn options_empty_list() {
        assert!(accepts(&[("[kit]", "options = []\n\n[kit]")]).options.is_empty());
    }

    #[test]
    fn relative_path_kept_as_given() {
        // only existence is checked here, so any file below the crate will do
        let spec = accepts(&[(
            "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
            "tests/cases/spec/tristate.toml",
        )]);
        assert_eq!(spec.kit.lef, PathBuf::from("tests/cases/spec/tristate.toml"));
    }

    // unknown keys and garbled input

    #[test]
    fn unknown_top_level_key() {
        rejects(&[("[kit]", "colour = \"red\"\n\n[kit]")], "colour", &["unknown field `colour`", "line 1"]);
    }

    #[test]
    fn unknown_kit_key() {
        rejects(&[("name = \"sky130A\"", "name = \"sky130A\"\ncolour = 1")], "kit.colour", &["line 3"]);
    }

    #[test]
    fn unknown_corner_key() {
        rejects(&[("vdd = 1.6", "vdd = 1.6\ncolour = 1")], "corner[1].colour", &["unknown field"]);
    }

    #[test]
    fn unknown_grid_key() {
        rejects(&[(LOADS, "slew = [1, 2]")], "grid.anchor.slew", &["unknown field"]);
    }

    #[test]
    fn unknown_driver_key() {
        rejects(&[("enable = \"TE_B\"", "enable = \"TE_B\"\nslew = 1")], "driver[0].slew", &["unknown field"]);
    }

    #[test]
    fn unknown_key_in_inline_table() {
        let corners = "corner = [{ name = \"a\", process = \"tt\", temp = 25, vdd = 1.8, colour = 1 }]\n";
        let text = format!("{corners}{}", edited(&[(CORNER_0, ""), (CORNER_1, "")]));
        rejects_text(&text, "corner[0].colour", &["unknown field", "line 1"]);
    }

    #[test]
    fn wrong_type() {
        rejects(&[("vdd = 1.6", "vdd = \"1.6\"")], "corner[1].vdd", &["invalid type", "line 17"]);
    }

    #[test]
    fn wrong_type_in_list() {
        rejects(&[(LOADS, "load_pf = [0.0005, \"0.004\"]")], "grid.anchor.load_pf", &["invalid type"]);
    }

    #[test]
    fn table_of_wrong_type() {
        rejects(
            &[("[grid.anchor]", "[grid]\nanchor = 3\n\n[grid.spare]")],
            "grid.anchor",
            &["expected a table", "line 20"],
        );
    }

    #[test]
    fn missing_key() {
        rejects(&[("vdd = 1.6\n", "")], "corner[1]", &["missing field `vdd`"]);
    }

    #[test]
    fn garbled_toml() {
        rejects(&[("temp = 100.0", "temp = 100.0 C")], "", &["line 16"]);
    }

    #[test]
    fn garbled_at_end() {
        rejects_text(&format!("{SPEC}slew ="), "", &["line 38"]);
    }

    #[test]
    fn garbled_table_header() {
        rejects(&[("[grid.anchor]", "[grid.anchor")], "", &["line 19"]);
    }

    // kit

    #[test]
    fn unknown_kit() {
        rejects(&[("name = \"sky130A\"", "name = \"nokit\"")], "kit.name", &["nokit", "sky130A"]);
    }

    #[test]
    fn missing_models() {
        rejects(&[("sky130.lib.spice", "absent.lib.spice")], "kit.models", &["absent.lib.spice"]);
    }

    #[test]
    fn missing_header() {
        rejects(&[("tt_025C_1v80.lib", "tt_026C_1v80.lib")], "kit.header", &["tt_026C_1v80.lib"]);
    }

    #[test]
    fn missing_lef() {
        rejects(&[("sky130_fd_sc_hd.lef", "absent.lef")], "kit.lef", &["absent.lef"]);
    }

    #[test]
    fn directory_for_models() {
        rejects(
            &[("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", "$PDK_ROOT/sky130A")],
            "kit.models",
            &["not a file"],
        );
    }

    #[test]
    fn unset_variable() {
        assert!(std::env::var_os("ZONE_DRIFT_UNSET").is_none());
        rejects(
            &[("$PDK_ROOT/sky130A/libs.tech", "$ZONE_DRIFT_UNSET/sky130A/libs.tech")],
            "kit.models",
            &["ZONE_DRIFT_UNSET", "not set"],
        );
    }

    // expansion

    fn lookup(name: &str) -> Option<OsString> {
        match name {
            "ROOT" => Some("/kit".into()),
            "ROOT_2" => Some("/other".into()),
            _ => None,
        }
    }

    #[test]
    fn expands_both_forms() {
        assert_eq!(expand("$ROOT/a", lookup), Ok(PathBuf::from("/kit/a")));
        assert_eq!(expand("${ROOT}/a", lookup), Ok(PathBuf::from("/kit/a")));
        assert_eq!(expand("${ROOT}_2/a", lookup), Ok(PathBuf::from("/kit_2/a")));
        assert_eq!(expand("$ROOT_2/a", lookup), Ok(PathBuf::from("/other/a")));
        assert_eq!(expand("a/$ROOT", lookup), Ok(PathBuf::from("a//kit")));
        assert_eq!(expand("plain/path", lookup), Ok(PathBuf::from("plain/path")));
    }

    #[test]
    fn expansion_errors() {
        assert!(expand("$ROOTS/a", lookup).unwrap_err().contains("ROOTS is not set"));
        assert!(expand("${ROOTS}/a", lookup).unwrap_err().contains("ROOTS is not set"));
        assert!(expand("${ROOT/a", lookup).unwrap_err().contains("closing"));
        assert!(expand("a/$", lookup).unwrap_err().contains("variable name"));
        assert!(expand("$/a", lookup).unwrap_err().contains("variable name"));
        assert!(expand("${}/a", lookup).unwrap_err().contains("variable name"));
        assert!(expand("$1/a", lookup).unwrap_err().contains("variable name"));
    }

    // options

    #[test]
    fn option_empty_word() {
        rejects(&[("[kit]", "options = [\"reltol=1e-3\", \"\"]\n\n[kit]")], "options[1]", &["``"]);
    }

    #[test]
    fn option_with_space() {
        rejects(&[("[kit]", "options = [\"reltol = 1e-3\"]\n\n[kit]")], "options[0]", &["reltol = 1e-3"]);
    }

    #[test]
    fn option_upper_case() {
        rejects(&[("[kit]", "options = [\"RELTOL=1e-3\"]\n\n[kit]")], "options[0]", &["lower-case"]);
    }

    #[test]
    fn option_empty_value() {
        rejects(&[("[kit]", "options = [\"reltol=\"]\n\n[kit]")], "options[0]", &["reltol="]);
    }

    #[test]
    fn option_unknown() {
        rejects(
            &[("[kit]", "options = [\"reltol=1e-4\", \"speed=3\"]\n\n[kit]")],
            "options[1]",
            &["ngspice 45 has no option speed"],
        );
    }

    #[test]
    fn option_one_letter_off() {
        rejects(
            &[("[kit]", "options = [\"reltoll=1e-4\"]\n\n[kit]")],
            "options[0]",
            &["ngspice 45 has no option reltoll"],
        );
        rejects(&[("[kit]", "options = [\"relto=1e-4\"]\n\n[kit]")], "options[0]", &["ngspice 45 has no option relto"]);
    }

    #[test]
    fn option_of_a_later_ngspice() {
        rejects(
            &[("[kit]", "options = [\"ltereltol=1e-3\"]\n\n[kit]")],
            "options[0]",
            &["ngspice 45 has no option ltereltol"],
        );
    }

    #[test]
    fn option_without_effect() {
        for word in ["itl3=8", "itl5=5000", "limpts=201", "numdgt=6"] {
            let name = word.split('=').next().unwrap();
            rejects(
                &[("[kit]", &format!("options = [\"{word}\"]\n\n[kit]"))],
                "options[0]",
                &[&format!("ngspice 45 has no option {name}")],
            );
        }
    }

    #[test]
    fn option_flag_with_value() {
        rejects(
            &[("[kit]", "options = [\"sparse=0\"]\n\n[kit]")],
            "options[0]",
            &["option sparse is a flag", "takes no value"],
        );
        rejects(
            &[("[kit]", "options = [\"reltol=1e-3\", \"autostop=1\"]\n\n[kit]")],
            "options[1]",
            &["option autostop is a flag"],
        );
    }

    #[test]
    fn option_without_value() {
        rejects(
            &[("[kit]", "options = [\"reltol\"]\n\n[kit]")],
            "options[0]",
            &["option reltol takes a value", "reltol=VALUE"],
        );
        rejects(
            &[("[kit]", "options = [\"klu\", \"method\"]\n\n[kit]")],
            "options[1]",
            &["option method takes a value"],
        );
    }

    #[test]
    fn every_listed_option_accepted() {
        let mut names: Vec<&str> = NGSPICE_OPTIONS.iter().map(|(name, _)| *name).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), NGSPICE_OPTIONS.len(), "a name is listed twice");
        for (name, takes) in NGSPICE_OPTIONS.iter().filter(|(name, _)| *name != "temp") {
            let word = match takes {
                Takes::Nothing => name.to_string(),
                Takes::Word(words) => format!("{name}={}", words[0]),
                Takes::Count(least, _) => format!("{name}={least}"),
                Takes::Real { high, .. } => format!("{name}={}", high.min(1.0)),
            };
            assert_eq!(check_option(&word), Ok(()), "{word}");
        }
        for word in DEFAULT_OPTIONS {
            assert_eq!(check_option(word), Ok(()), "{word}");
        }
    }

    #[test]
    fn option_values_are_checked_for_type_and_range() {
        for word in [
            "reltol=1e-4",
            "reltol=1",
            "abstol=1p",
            "gmin=0",
            "xmu=0.5",
            "maxord=6",
            "maxord=1",
            "method=Gear",
            "vntol=1u",
        ] {
            assert_eq!(check_option(word), Ok(()), "{word}");
        }
        for (word, message) in [
            ("reltol=abc", "not a number"),
            ("reltol=0", "above 0 and at most 1"),
            ("reltol=1.001", "above 0 and at most 1"),
            ("reltol=1e-3x", "not a number"),
            ("gmin=-1e-20", "at least 0"),
            ("xmu=0.51", "at most 0.5"),
            ("maxord=7", "from 1 to 6"),
            ("maxord=0", "from 1 to 6"),
            ("itl4=1.5", "not a whole number"),
            ("method=euler", "one of gear, trap, trapezoidal"),
            ("abstol=nan", "not a number"),
        ] {
            let error = check_option(word).unwrap_err();
            assert!(error.starts_with(&format!("{word}: ")) && error.contains(message), "{word}: {error}");
        }
    }

    #[test]
    fn option_temp_left_to_the_corners() {
        rejects(
            &[("[kit]", "options = [\"temp=27\"]\n\n[kit]")],
            "options[0]",
            &["temp is set by each corner's .temp card"],
        );
    }

    #[test]
    fn option_names_compared_without_case() {
        // the spec refuses upper case before the name is looked up
        assert_eq!(ngspice_option("RELTOL"), Some(FRACTION));
        assert_eq!(ngspice_option("Klu"), Some(Takes::Nothing));
        assert_eq!(ngspice_option("RELTOLL"), None);
        assert!(check_option("RELTOL=1e-3").unwrap_err().contains("lower-case"));
    }

    // corners

    #[test]
    fn no_corner() {
        rejects(&[(CORNER_0, ""), (CORNER_1, "")], "corner", &["at least one"]);
    }

    #[test]
    fn duplicate_corner_name() {
        rejects(
            &[("name = \"ss_100C_1v60\"", "name = \"tt_025C_1v80\"")],
            "corner[1].name",
            &["tt_025C_1v80", "corner[0]"],
        );
    }

    #[test]
    fn corner_name_with_dash() {
        rejects(&[("name = \"ss_100C_1v60\"", "name = \"ss-100C\"")], "corner[1].name", &["ss-100C"]);
    }

    #[test]
    fn unknown_process() {
        rejects(&[("process = \"ss\"", "process = \"xx\"")], "corner[1].process", &["xx", "tt, ff, ss, sf, fs"]);
    }

    #[test]
    fn temp_below_range() {
        rejects(&[("temp = 100.0", "temp = -40.5")], "corner[1].temp", &["-40.5", "-40 to 125 C"]);
    }

    #[test]
    fn temp_above_range() {
        rejects(&[("temp = 100.0", "temp = 125.5")], "corner[1].temp", &["125.5", "-40 to 125 C"]);
    }

    #[test]
    fn temp_at_limits() {
        assert_eq!(accepts(&[("temp = 100.0", "temp = -40")]).corners[1].temp, -40.0);
        assert_eq!(accepts(&[("temp = 100.0", "temp = 125")]).corners[1].temp, 125.0);
    }

    #[test]
    fn temp_not_finite() {
        rejects(&[("temp = 100.0", "temp = nan")], "corner[1].temp", &["finite", "-40 to 125 C"]);
        rejects(&[("temp = 100.0", "temp = -inf")], "corner[1].temp", &["finite", "-40 to 125 C"]);
    }

    #[test]
    fn vdd_below_range() {
        rejects(&[("vdd = 1.6", "vdd = 1.19")], "corner[1].vdd", &["1.19", "1.2 to 1.95 V"]);
    }

    #[test]
    fn vdd_above_range() {
        rejects(&[("vdd = 1.6", "vdd = 1.96")], "corner[1].vdd", &["1.96", "1.2 to 1.95 V"]);
    }

    #[test]
    fn vdd_at_limits() {
        assert_eq!(accepts(&[("vdd = 1.6", "vdd = 1.2")]).corners[1].vdd, 1.2);
        assert_eq!(accepts(&[("vdd = 1.6", "vdd = 1.95")]).corners[1].vdd, 1.95);
    }

    // disable bench

    fn disable(lines: &str) -> [(&'static str, String); 1] {
        [("[grid.anchor]", format!("[disable]\n{lines}\n\n[grid.anchor]"))]
    }

    fn with_disable(lines: &str) -> String {
        let [(from, to)] = disable(lines);
        edited(&[(from, &to)])
    }

    #[test]
    fn disable_defaults_without_the_table() {
        let spec = accepts(&[]);
        assert_eq!(spec.disable, Disable { pull_ratio: 25.0, change_pct: 10.0 });
        let spec = parse_with(&with_disable("change_pct = 5"), Path::new(CASE), &made_up_kit).unwrap();
        assert_eq!(spec.disable, Disable { pull_ratio: 25.0, change_pct: 5.0 });
    }

    #[test]
    fn pull_ratio_just_past_each_limit() {
        for (value, fails) in [("19.9", true), ("20", false), ("100", false), ("100.1", true)] {
            let text = with_disable(&format!("pull_ratio = {value}"));
            match parse_with(&text, Path::new(CASE), &made_up_kit) {
                Ok(_) => assert!(!fails, "pull_ratio {value} passed"),
                Err(error) => {
                    assert!(fails, "pull_ratio {value}: {error}");
                    assert_eq!(error.key, "disable.pull_ratio");
                    assert!(error.message.contains("20 to 100"), "{}", error.message);
                }
            }
        }
    }

    #[test]
    fn change_pct_just_past_each_limit() {
        for (value, fails) in [("1.9", true), ("2", false), ("25", false), ("25.1", true), ("nan", true)] {
            let text = with_disable(&format!("change_pct = {value}"));
            match parse_with(&text, Path::new(CASE), &made_up_kit) {
                Ok(_) => assert!(!fails, "change_pct {value} passed"),
                Err(error) => {
                    assert!(fails, "change_pct {value}: {error}");
                    assert_eq!(error.key, "disable.change_pct");
                    assert!(error.message.contains("2 to 25 %"), "{}", error.message);
                }
            }
        }
    }

    #[test]
    fn disable_table_refuses_unknown_keys_and_text() {
        rejects_text(&with_disable("pull = 25"), "disable.pull", &["unknown field"]);
        rejects_text(&with_disable("pull_ratio = \"25\""), "disable.pull_ratio", &[]);
    }

    // corner headers

    const HEADERS: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/spec/");

    fn tt_header(file: &str) -> String {
        format!("vdd = 1.8\nheader = \"{HEADERS}{file}\"\n")
    }

    #[test]
    fn corner_header_serves_only_its_corner() {
        let spec = accepts(&[("vdd = 1.8\n", &tt_header("nominal_tt_025C_1v80.lib"))]);
        let own = Path::new(HEADERS).join("nominal_tt_025C_1v80.lib");
        assert_eq!(spec.header_of("tt_025C_1v80"), own);
        assert_eq!(spec.header_of("ss_100C_1v60"), spec.kit.header);
        assert_eq!(spec.corner_headers.len(), 1);
        header::read(&own).unwrap_or_else(|error| panic!("{error}"));

        let spec = accepts(&[]);
        assert!(spec.corner_headers.is_empty());
        assert_eq!(spec.header_of("tt_025C_1v80"), spec.kit.header);
    }

    #[test]
    fn corner_header_just_inside_on_each_side() {
        for file in ["nominal_inside_above.lib", "nominal_inside_below.lib"] {
            let spec = accepts(&[("vdd = 1.8\n", &tt_header(file))]);
            assert_eq!(spec.header_of("tt_025C_1v80"), Path::new(HEADERS).join(file));
        }
    }

    #[test]
    fn corner_header_voltage_just_past_on_each_side() {
        for (file, voltage) in [("nominal_vdd_above.lib", "1.8000019"), ("nominal_vdd_below.lib", "1.7999981")] {
            rejects(
                &[("vdd = 1.8\n", &tt_header(file))],
                "corner[0].header",
                &[file, &format!("made at {voltage} V and 25 C"), "the corner at 1.8 V and 25 C"],
            );
        }
    }

    #[test]
    fn corner_header_temperature_just_past_on_each_side() {
        for (file, temperature) in [("nominal_temp_above.lib", "25.000026"), ("nominal_temp_below.lib", "24.999974")] {
            rejects(
                &[("vdd = 1.8\n", &tt_header(file))],
                "corner[0].header",
                &[file, &format!("made at 1.8 V and {temperature} C"), "the corner at 1.8 V and 25 C"],
            );
        }
    }

    #[test]
    fn corner_header_of_another_corner() {
        let line = format!("vdd = 1.6\nheader = \"{HEADERS}nominal_tt_025C_1v80.lib\"\n");
        rejects(
            &[("vdd = 1.6\n", &line)],
            "corner[1].header",
            &["made at 1.8 V and 25 C, the corner at 1.6 V and 100 C"],
        );
    }

    #[test]
    fn corner_header_missing_file() {
        rejects(&[("vdd = 1.8\n", &tt_header("absent.lib"))], "corner[0].header", &["absent.lib", "cannot open"]);
    }

    #[test]
    fn corner_header_without_nom_voltage() {
        rejects(
            &[("vdd = 1.8\n", &tt_header("nominal_no_voltage.lib"))],
            "corner[0].header",
            &["nominal_no_voltage.lib", "nom_voltage", "missing"],
        );
    }

    // grids

    #[test]
    fn no_grid() {
        rejects(&[(GRID, "")], "grid", &["at least one"]);
    }

    #[test]
    fn transition_zero() {
        let error = rejects(
            &[(TRANSITIONS, "transition_ns = [0, 0.04]")],
            "grid.anchor.transition_ns[0]",
            &["above 0 and at most 10 ns"],
        );
        assert!(error.message.starts_with("0 "), "{error}");
    }

    #[test]
    fn transition_above_range() {
        rejects(
            &[(TRANSITIONS, "transition_ns = [0.01, 10.01]")],
            "grid.anchor.transition_ns[1]",
            &["10.01", "above 0 and at most 10 ns"],
        );
    }

    #[test]
    fn transition_at_limits() {
        let spec = accepts(&[(TRANSITIONS, "transition_ns = [0.0001, 10]")]);
        assert_eq!(spec.grids["anchor"].transition_ns, vec![0.0001, 10.0]);
    }

    #[test]
    fn transition_not_finite() {
        rejects(&[(TRANSITIONS, "transition_ns = [0.01, inf]")], "grid.anchor.transition_ns[1]", &["inf"]);
    }

    #[test]
    fn transition_count_one() {
        rejects(
            &[(TRANSITIONS, "transition_ns = [0.01]")],
            "grid.anchor.transition_ns",
            &["count of entries is 1", "2 to 12"],
        );
    }

    #[test]
    fn transition_count_thirteen() {
        let line = format!("transition_ns = {}", steps(13, 0.01));
        rejects(&[(TRANSITIONS, &line)], "grid.anchor.transition_ns", &["count of entries is 13", "2 to 12"]);
    }

    #[test]
    fn transition_count_limits() {
        let line = format!("transition_ns = {}", steps(2, 0.01));
        assert_eq!(accepts(&[(TRANSITIONS, &line)]).grids["anchor"].transition_ns.len(), 2);
        let line = format!("transition_ns = {}", steps(12, 0.01));
        assert_eq!(accepts(&[(TRANSITIONS, &line)]).grids["anchor"].transition_ns.len(), 12);
    }

    #[test]
    fn transition_pair_equal() {
        rejects(
            &[(TRANSITIONS, "transition_ns = [0.01, 0.04, 0.04, 0.5, 1.5]")],
            "grid.anchor.transition_ns[2]",
            &["strictly increase"],
        );
    }

    #[test]
    fn transition_pair_decreasing() {
        rejects(
            &[(TRANSITIONS, "transition_ns = [0.01, 0.04, 0.03, 0.5, 1.5]")],
            "grid.anchor.transition_ns[2]",
            &["0.03", "(0.04)", "strictly increase"],
        );
    }

    #[test]
    fn load_first_below_range() {
        rejects(&[(LOADS, "load_pf = [0.00049, 0.004]")], "grid.anchor.load_pf[0]", &["0.00049", "0.0005 to 100 pF"]);
    }

    #[test]
    fn load_above_range() {
        rejects(&[(LOADS, "load_pf = [0.0005, 100.01]")], "grid.anchor.load_pf[1]", &["100.01", "0.0005 to 100 pF"]);
    }

    #[test]
    fn load_at_limits() {
        let spec = accepts(&[(LOADS, "load_pf = [0.0005, 100]")]);
        assert_eq!(spec.grids["anchor"].load_pf, vec![0.0005, 100.0]);
    }

    #[test]
    fn load_count_one() {
        rejects(&[(LOADS, "load_pf = [0.0005]")], "grid.anchor.load_pf", &["count of entries is 1", "2 to 12"]);
    }

    #[test]
    fn load_count_thirteen() {
        let line = format!("load_pf = {}", steps(13, 0.001));
        rejects(&[(LOADS, &line)], "grid.anchor.load_pf", &["count of entries is 13", "2 to 12"]);
    }

    #[test]
    fn load_count_limits() {
        let line = format!("load_pf = {}", steps(2, 0.001));
        assert_eq!(accepts(&[(LOADS, &line)]).grids["anchor"].load_pf.len(), 2);
        let line = format!("load_pf = {}", steps(12, 0.001));
        assert_eq!(accepts(&[(LOADS, &line)]).grids["anchor"].load_pf.len(), 12);
    }

    #[test]
    fn load_pair_equal() {
        rejects(
            &[(LOADS, "load_pf = [0.0005, 0.004, 0.016, 0.016, 0.24]")],
            "grid.anchor.load_pf[3]",
            &["strictly increase"],
        );
    }

    #[test]
    fn load_pair_decreasing() {
        rejects(
            &[(LOADS, "load_pf = [0.0005, 0.004, 0.016, 0.006, 0.24]")],
            "grid.anchor.load_pf[3]",
            &["0.006", "(0.016)", "strictly increase"],
        );
    }

    #[test]
    fn second_class() {
        let spec = accepts(&[
            (GRID, &format!("{GRID}\n[grid.strong]\n{TRANSITIONS}\nload_pf = [0.001, 0.5]\n")),
            ("enable_level = \"high\"\nclass = \"anchor\"", "enable_level = \"high\"\nclass = \"strong\""),
        ]);
        assert_eq!(spec.grid(&spec.drivers[0].class).load_pf.len(), 5);
        assert_eq!(spec.grid(&spec.drivers[1].class).load_pf, vec![0.001, 0.5]);
    }

    // drivers

    #[test]
    fn no_driver() {
        let text = edited(&[]);
        let text = &text[..text.find("[[driver]]").expect("driver table")];
        rejects_text(text, "driver", &["at least one"]);
    }

    #[test]
    fn missing_netlist() {
        rejects(
            &[(
                "${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/",
                "${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/absent/",
            )],
            "driver[0].netlist",
            &["absent/sky130_fd_sc_hd.spice"],
        );
    }

    #[test]
    fn duplicate_driver_name() {
        rejects(
            &[("sky130_fd_sc_hd__einvp_2", "sky130_fd_sc_hd__ebufn_2")],
            "driver[1].name",
            &["sky130_fd_sc_hd__ebufn_2", "driver[0]"],
        );
    }

    #[test]
    fn function_garbled() {
        rejects(&[("function = \"!A\"", "function = \"A &\"")], "driver[1].function", &["A &", "PIN or !PIN"]);
    }

    #[test]
    fn function_bare_negation() {
        rejects(&[("function = \"!A\"", "function = \"!\"")], "driver[1].function", &["PIN or !PIN"]);
        rejects(&[("function = \"!A\"", "function = \"!!A\"")], "driver[1].function", &["PIN or !PIN"]);
    }

    #[test]
    fn function_on_output() {
        rejects(&[("function = \"!A\"", "function = \"!Z\"")], "driver[1].function", &["output pin Z"]);
    }

    #[test]
    fn enable_is_input() {
        rejects(&[("enable = \"TE\"", "enable = \"A\"")], "driver[1].enable", &["input pin"]);
        rejects(&[("enable = \"TE\"", "enable = \"a\"")], "driver[1].enable", &["input pin"]);
    }

    #[test]
    fn enable_is_output() {
        rejects(&[("enable = \"TE\"", "enable = \"Z\"")], "driver[1].enable", &["output pin"]);
    }

    #[test]
    fn enable_garbled() {
        rejects(&[("enable = \"TE\"", "enable = \"TE B\"")], "driver[1].enable", &["TE B"]);
    }

    #[test]
    fn unknown_enable_level() {
        rejects(
            &[("enable_level = \"low\"", "enable_level = \"medium\"")],
            "driver[0].enable_level",
            &["medium", "high or low"],
        );
    }

    #[test]
    fn unknown_class() {
        rejects(
            &[("enable_level = \"high\"\nclass = \"anchor\"", "enable_level = \"high\"\nclass = \"fast\"")],
            "driver[1].class",
            &["fast", "anchor"],
        );
    }

    // drivers against their netlists and the kit LEF

    const PREFLIGHT: &str = include_str!("../tests/cases/preflight/cells.toml");
    const BUFFER: &str = "name = \"drv_buffer\"\nnetlist = \"tests/cases/preflight/cells.spice\"";
    const INVERTER: &str = "name = \"drv_inverter\"\nnetlist = \"tests/cases/preflight/cells.spice\"";

    fn preflight_spec(edits: &[(&str, &str)]) -> Spec {
        let mut text = PREFLIGHT.to_string();
        for (from, to) in edits {
            assert_eq!(text.matches(from).count(), 1, "`{from}` must occur once in the preflight spec");
            text = text.replacen(from, to, 1);
        }
        parse_with(&text, Path::new(CASE), &made_up_kit).unwrap_or_else(|error| panic!("{error}"))
    }

    fn refused(edits: &[(&str, &str)], expected: &[(&str, &[&str])]) {
        refused_spec(&preflight_spec(edits), expected);
    }

    fn refused_spec(spec: &Spec, expected: &[(&str, &[&str])]) {
        let errors = match check_drivers(spec) {
            Ok(()) => panic!("passed drivers that must fail"),
            Err(errors) => errors,
        };
        let shown = errors.to_string();
        let keys: Vec<&str> = errors.0.iter().map(|error| error.key.as_str()).collect();
        let wanted: Vec<&str> = expected.iter().map(|(key, _)| *key).collect();
        assert_eq!(keys, wanted, "{shown}");
        for ((key, words), (error, line)) in expected.iter().zip(errors.0.iter().zip(shown.lines())) {
            assert_eq!(error.file, Path::new(CASE), "{shown}");
            assert!(line.starts_with(&format!("{CASE}: {key}: ")), "{shown}");
            for word in *words {
                assert!(line.contains(word), "`{word}` missing from: {line}");
            }
        }
        assert_eq!(shown.lines().count(), expected.len(), "{shown}");
    }

    #[test]
    fn preflight_case_passes() {
        check_drivers(&preflight_spec(&[])).unwrap_or_else(|errors| panic!("{errors}"));
    }

    #[test]
    fn subcircuit_missing() {
        refused(
            &[("name = \"drv_inverter\"", "name = \"drv_absent\"")],
            &[
                ("driver[1].name", &["cells.spice: no subcircuit named drv_absent"]),
                ("driver[1].name", &["cells.lef: no macro named drv_absent"]),
            ],
        );
    }

    #[test]
    fn function_pin_not_a_port() {
        refused(
            &[("function = \"!A\"", "function = \"!B\"")],
            &[(
                "driver[1].function",
                &["pin B is not a port of drv_inverter", "cells.spice", "(ports: A TE VGND VNB VPB VPWR Z)"],
            )],
        );
    }

    #[test]
    fn function_pin_in_other_case() {
        refused(
            &[("function = \"A\"", "function = \"a\"")],
            &[("driver[0].function", &["pin a is not a port of drv_buffer", "(ports: A TE_B"])],
        );
    }

    #[test]
    fn enable_pin_not_a_port() {
        refused(
            &[("enable = \"TE\"", "enable = \"EN\"")],
            &[("driver[1].enable", &["pin EN is not a port of drv_inverter"])],
        );
    }

    #[test]
    fn output_not_a_port() {
        refused(
            &[("name = \"drv_inverter\"", "name = \"drv_no_z\"")],
            &[("driver[1].name", &["drv_no_z in", "has no output port Z", "(ports: A TE VGND VNB VPB VPWR Y)"])],
        );
    }

    #[test]
    fn cell_missing_from_lef() {
        refused(
            &[("name = \"drv_inverter\"", "name = \"drv_unplaced\"")],
            &[("driver[1].name", &["cells.lef: no macro named drv_unplaced"])],
        );
    }

    #[test]
    fn unreadable_netlist() {
        let latin = BUFFER.replace("cells.spice", "latin1.spice");
        refused(
            &[(BUFFER, &latin)],
            &[("driver[0].netlist", &["cannot read tests/cases/preflight/latin1.spice", "UTF-8"])],
        );
    }

    #[test]
    fn garbled_netlist() {
        let garbled = INVERTER.replace("cells.spice", "garbled.spice");
        refused(
            &[(INVERTER, &garbled)],
            &[("driver[1].netlist", &["garbled.spice: continuation line before any card"])],
        );
    }

    #[test]
    fn shared_unreadable_netlist_fails_every_driver() {
        let latin = |text: &str| text.replace("cells.spice", "latin1.spice");
        refused(
            &[(BUFFER, &latin(BUFFER)), (INVERTER, &latin(INVERTER))],
            &[("driver[0].netlist", &["latin1.spice"]), ("driver[1].netlist", &["latin1.spice"])],
        );
    }

    #[test]
    fn unreadable_lef() {
        refused(
            &[("lef = \"tests/cases/preflight/cells.lef\"", "lef = \"tests/cases/preflight/latin1.spice\"")],
            &[("kit.lef", &["cannot read tests/cases/preflight/latin1.spice"])],
        );
    }

    #[test]
    fn every_driver_reported_in_spec_order() {
        refused(
            &[("function = \"A\"", "function = \"B\""), ("enable = \"TE\"", "enable = \"EN\"")],
            &[("driver[0].function", &["pin B"]), ("driver[1].enable", &["pin EN"])],
        );
        refused(
            &[("enable = \"TE_B\"", "enable = \"EN_B\""), ("function = \"!A\"", "function = \"!B\"")],
            &[("driver[0].enable", &["pin EN_B"]), ("driver[1].function", &["pin B"])],
        );
    }

    #[test]
    fn each_file_read_once() {
        let spec = preflight_spec(&[]);
        let mut reads: BTreeMap<PathBuf, usize> = BTreeMap::new();
        check_drivers_reading(&spec, &mut |path| {
            *reads.entry(path.to_path_buf()).or_default() += 1;
            fs::read_to_string(path).map_err(|error| error.to_string())
        })
        .unwrap_or_else(|errors| panic!("{errors}"));
        let expected = BTreeMap::from([
            (PathBuf::from("tests/cases/preflight/cells.lef"), 1),
            (PathBuf::from("tests/cases/preflight/cells.spice"), 1),
        ]);
        assert_eq!(reads, expected);
    }
    #[test]
    fn area_from_the_devices_needs_no_lef_macro() {
        let unplaced = [("name = \"drv_inverter\"", "name = \"drv_unplaced\"\narea = \"devices\"")];
        check_drivers(&preflight_spec(&unplaced)).unwrap_or_else(|errors| panic!("{errors}"));
        assert_eq!(preflight_spec(&unplaced).drivers[1].area, Area::Devices);
        assert_eq!(preflight_spec(&[]).drivers[1].area, Area::Lef);
        let lef = [("name = \"drv_inverter\"", "name = \"drv_inverter\"\narea = \"lef\"")];
        assert_eq!(preflight_spec(&lef).drivers[1].area, Area::Lef);
    }

    #[test]
    fn area_from_devices_that_cannot_be_read_fails() {
        refused(
            &[("name = \"drv_inverter\"", "name = \"drv_no_length\"\narea = \"devices\"")],
            &[("driver[1].area", &["drv_no_length: X0: no length"])],
        );
    }

    #[test]
    fn unknown_area_source() {
        let text = SPEC.replacen("class = \"anchor\"", "class = \"anchor\"\narea = \"layout\"", 1);
        rejects_text(&text, "driver[0].area", &["unknown area source `layout`"]);
    }

    // gates

    const GATES: &str = include_str!("../tests/cases/gates/spec.toml");
    const NAND: &str = "function = \"!(A&B)\"";

    fn gate_text(edits: &[(&str, &str)]) -> String {
        let mut text = GATES.to_string();
        for (from, to) in edits {
            assert_eq!(text.matches(from).count(), 1, "`{from}` must occur once in the gate spec");
            text = text.replacen(from, to, 1);
        }
        text
    }

    fn gates(edits: &[(&str, &str)]) -> Spec {
        parse_with(&gate_text(edits), Path::new(CASE), &made_up_kit).unwrap_or_else(|error| panic!("{error}"))
    }

    fn input(pin: &str, side: &[(&str, Level)], forced: Option<bool>) -> Sensitised {
        let side = side.iter().map(|(other, level)| (other.to_string(), *level)).collect();
        Sensitised { pin: pin.to_string(), side, inverting: true, forced }
    }

    #[test]
    fn a_gates_only_spec_reads() {
        let spec = gates(&[]);
        assert!(spec.drivers.is_empty());
        assert_eq!(spec.gates.len(), 1);
        let nand = spec.gate("zd_case_nand2").expect("gate zd_case_nand2");
        assert_eq!(nand.function, "!(A&B)");
        assert_eq!(nand.netlist, PathBuf::from("tests/cases/gates/zd_case_nand2.spice"));
        assert_eq!(nand.class, "gate");
        assert_eq!(nand.area, Area::Devices);
        assert_eq!(
            nand.inputs,
            vec![input("A", &[("B", Level::High)], Some(true)), input("B", &[("A", Level::High)], Some(true))]
        );
        assert_eq!(spec.grid(&nand.class).load_pf, vec![0.0025, 0.01, 0.04]);
        assert!(spec.driver("zd_case_nand2").is_none());
        assert!(spec.gate("zd_case_nor2").is_none());
    }

    #[test]
    fn a_nor_holds_the_other_input_low_and_an_inverter_holds_none() {
        let nor = gates(&[(NAND, "function = \"!(A|B)\"")]);
        assert_eq!(
            nor.gates[0].inputs,
            vec![input("A", &[("B", Level::Low)], Some(false)), input("B", &[("A", Level::Low)], Some(false))]
        );
        let inverter = gates(&[(NAND, "function = \"!A\"")]);
        assert_eq!(inverter.gates[0].inputs, vec![input("A", &[], None)]);
        let and = gates(&[(NAND, "function = \"A&B\"")]);
        assert!(and.gates[0].inputs.iter().all(|input| !input.inverting && input.forced == Some(false)));
    }

    #[test]
    fn gates_and_drivers_share_a_spec() {
        let gate =
            GATES.split("[[gate]]").nth(1).expect("gate table").replace("class = \"gate\"", "class = \"anchor\"");
        let spec = parse_with(&format!("{SPEC}\n[[gate]]{gate}"), Path::new(CASE), &made_up_kit)
            .unwrap_or_else(|error| panic!("{error}"));
        assert_eq!((spec.drivers.len(), spec.gates.len()), (2, 1));
        assert_eq!(spec.gates[0].area, Area::Devices);

        // neither table at all
        let bare = &GATES[..GATES.find("[[gate]]").expect("gate table")];
        rejects_text(bare, "driver", &["at least one [[driver]] or [[gate]]"]);
    }

    #[test]
    fn a_gate_takes_two_inputs_and_not_three() {
        let error = rejects_text(&gate_text(&[(NAND, "function = \"!(A&B&C)\"")]), "gate[0].function", &[]);
        assert!(error.message.contains("3 inputs, the benches serve at most 2"), "{error}");
    }

    #[test]
    fn an_input_that_needs_a_when_or_moves_nothing_fails() {
        rejects_text(&gate_text(&[(NAND, "function = \"A^B\"")]), "gate[0].function", &["under 2 states", "`when`"]);
        rejects_text(
            &gate_text(&[(NAND, "function = \"(B & !B) | A\"")]),
            "gate[0].function",
            &["never follows input B"],
        );
        rejects_text(&gate_text(&[(NAND, "function = \"A & !A\"")]), "gate[0].function", &["never follows input A"]);
    }

    #[test]
    fn a_gate_function_over_its_output_fails() {
        for (function, pin) in [("!(A&Y)", "Y"), ("!Z", "Z"), ("!(y|B)", "y")] {
            let text = gate_text(&[(NAND, &format!("function = \"{function}\""))]);
            rejects_text(&text, "gate[0].function", &[&format!("uses the output pin {pin} as an input")]);
        }
    }

    #[test]
    fn garbled_or_missing_gate_fields_fail() {
        rejects_text(&gate_text(&[(NAND, "function = \"!(A&\"")]), "gate[0].function", &["missing"]);
        rejects_text(&gate_text(&[(NAND, "function = \"\"")]), "gate[0].function", &["empty"]);
        rejects_text(&gate_text(&[(NAND, "function = \"A # B\"")]), "gate[0].function", &["#"]);
        rejects_text(&gate_text(&[(NAND, "")]), "gate[0]", &["missing field `function`"]);
        rejects_text(&gate_text(&[(NAND, &format!("{NAND}\nenable = \"B\""))]), "gate[0].enable", &["unknown field"]);
        rejects_text(&gate_text(&[("class = \"gate\"", "class = 1")]), "gate[0].class", &["invalid type"]);
        let name = "name = \"zd_case_nand2\"";
        rejects_text(&gate_text(&[(name, "name = \"zd case\"")]), "gate[0].name", &["zd case"]);
        let netlist = "netlist = \"tests/cases/gates/zd_case_nand2.spice\"";
        let absent = "netlist = \"tests/cases/gates/absent.spice\"";
        rejects_text(&gate_text(&[(netlist, absent)]), "gate[0].netlist", &["absent.spice"]);
    }

    #[test]
    fn a_name_of_a_driver_or_of_another_gate_fails() {
        let gate =
            GATES.split("[[gate]]").nth(1).expect("gate table").replace("class = \"gate\"", "class = \"anchor\"");
        let taken = gate.replace("zd_case_nand2\"", "sky130_fd_sc_hd__einvp_2\"");
        let text = format!("{SPEC}\n[[gate]]{taken}");
        rejects_text(&text, "gate[0].name", &["`sky130_fd_sc_hd__einvp_2` is already used"]);
        let text = format!("{SPEC}\n[[gate]]{gate}\n[[gate]]{gate}");
        rejects_text(&text, "gate[1].name", &["`zd_case_nand2` is already used"]);
    }

    #[test]
    fn a_gate_of_an_unknown_class_fails() {
        let text = gate_text(&[("class = \"gate\"", "class = \"anchor\"")]);
        rejects_text(&text, "gate[0].class", &["no grid class `anchor`", "the spec defines: gate"]);
    }

    #[test]
    fn a_gate_of_an_unknown_area_source_fails() {
        let area = "area = \"devices\"";
        rejects_text(&gate_text(&[(area, "area = \"layout\"")]), "gate[0].area", &["unknown area source `layout`"]);
        assert_eq!(gates(&[(area, "")]).gates[0].area, Area::Lef);
        assert_eq!(gates(&[(area, "area = \"lef\"")]).gates[0].area, Area::Lef);
    }

    // gates against their netlists

    const NAND_NAME: &str = "name = \"zd_case_nand2\"\nnetlist = \"tests/cases/gates/zd_case_nand2.spice\"";

    fn ported(name: &str) -> Spec {
        let variant = format!("name = \"{name}\"\nnetlist = \"tests/cases/gates/ports.spice\"");
        gates(&[(NAND_NAME, &variant)])
    }

    #[test]
    fn gate_case_passes_preflight() {
        check_drivers(&gates(&[])).unwrap_or_else(|errors| panic!("{errors}"));
    }

    #[test]
    fn a_gate_port_outside_the_function_fails() {
        refused_spec(
            &ported("zd_case_extra_port"),
            &[(
                "gate[0].function",
                &["port C of zd_case_extra_port is neither an input of the function, Y nor a supply"],
            )],
        );
    }

    #[test]
    fn a_gate_without_y_fails() {
        refused_spec(
            &ported("zd_case_no_y"),
            &[
                ("gate[0].name", &["zd_case_no_y in", "has no output port Y", "(ports: A B VGND VNB VPB VPWR Z)"]),
                ("gate[0].function", &["port Z of zd_case_no_y is neither"]),
            ],
        );
    }

    #[test]
    fn a_gate_input_that_is_no_port_fails() {
        refused_spec(
            &ported("zd_case_no_b"),
            &[("gate[0].function", &["pin B is not a port of zd_case_no_b", "ports.spice", "(ports: A VGND"])],
        );
    }

    #[test]
    fn a_gate_missing_from_its_netlist_or_the_lef_fails() {
        refused_spec(
            &ported("zd_case_absent"),
            &[("gate[0].name", &["ports.spice: no subcircuit named zd_case_absent"])],
        );
        refused_spec(
            &gates(&[("area = \"devices\"", "")]),
            &[("gate[0].area", &["sky130_fd_sc_hd.lef: no macro named zd_case_nand2"])],
        );
        let mut spec = gates(&[]);
        spec.gates[0].netlist = PathBuf::from("tests/cases/gates/absent.spice");
        refused_spec(&spec, &[("gate[0].netlist", &["cannot read tests/cases/gates/absent.spice"])]);
    }
}
