use std::collections::BTreeMap;

use crate::common::{ArcKind, Corner, Edge, KitHeader, Level};
use crate::netlist::Subcircuit;
use crate::simulate::measure::Expected;
use crate::simulate::{deck, disable};

/// Ramp start, the same in every point.
pub const START: f64 = 50e-12;
/// Ramp of the capacitance points.
pub const CAPACITANCE_RAMP: f64 = 100e-12;
/// Time after the ramp over which the charge is still collected.
pub const SETTLE: f64 = 500e-12;
/// Sweep of the on-resistance points, slow enough that Z's own capacitance adds under 1 % to the current.
pub const RESISTANCE_SWEEP: f64 = 10e-9;
/// Largest steps that a point may take (s), smallest first.
pub const STEP_LADDER: [f64; 6] = [0.5e-12, 1e-12, 2e-12, 5e-12, 10e-12, 20e-12];
pub const MAX_STEP: f64 = 20e-12;
/// Step of the charge points, whose ramp is fixed.
pub const CHARGE_STEP: f64 = 2e-12;

/// Version of the rules that derive a point's applied load, step, stop time and pull, and the
/// pin figures from the pins job. It enters the deck field of every arc point, so that a change
/// of those rules shows in a drift report as a deck change; a test pins the rules' results.
pub const DERIVATION: u32 = 1;

/// The points of a pins job: each signal pin's capacitance, rise and fall, at both levels of the
/// other pin, Z's capacitance with the driver off at both input levels, and the on-resistance sweeps.
pub fn pins_points() -> Vec<Point> {
    let mut points = Vec::new();
    let edges = [Edge::Rise, Edge::Fall];
    for pin in [Pin::Input, Pin::Enable] {
        for side in [false, true] {
            for edge in edges {
                points.push(Point {
                    kind: Kind::PinCapacitance { pin, side },
                    edge,
                    transition: CAPACITANCE_RAMP,
                    load: 0.0,
                    applied: 0.5e-15,
                    pull: 0.0,
                });
            }
        }
    }
    for side in [false, true] {
        for edge in edges {
            points.push(Point {
                kind: Kind::ZCapacitance { side },
                edge,
                transition: CAPACITANCE_RAMP,
                load: 0.0,
                applied: 0.0,
                pull: 0.0,
            });
        }
    }
    points.extend(resistance_points());
    points
}

/// Points of the on-resistance sweeps, pull-up (rise) and pull-down.
pub fn resistance_points() -> Vec<Point> {
    [Edge::Rise, Edge::Fall]
        .into_iter()
        .map(|edge| Point {
            kind: Kind::Resistance,
            edge,
            transition: RESISTANCE_SWEEP,
            load: 0.0,
            applied: 0.0,
            pull: 0.0,
        })
        .collect()
}

/// The driver as the bench sees it.
#[derive(Debug, Clone)]
pub struct Driver {
    pub name: String,
    pub input: String,
    pub enable: String,
    pub enable_level: Level,
    pub inverting: bool,
    pub subcircuit: Subcircuit,
}

impl Driver {
    /// Port map onto the bench's nodes; a port that is neither a signal pin nor a kit supply fails.
    pub fn instance(&self) -> Result<String, String> {
        let mut nodes = Vec::new();
        for port in &self.subcircuit.ports {
            let node = match port.as_str() {
                "VPWR" | "VPB" => "vpwr",
                "VGND" | "VNB" => "vgnd",
                "Z" => "z",
                name if name == self.input => "a",
                name if name == self.enable => "en",
                other => return Err(format!("{}: port {} is no pin of the spec's driver", self.name, other)),
            };
            nodes.push(node);
        }
        for (pin, node) in [(self.input.as_str(), "a"), (self.enable.as_str(), "en"), ("Z", "z")] {
            if !nodes.contains(&node) {
                return Err(format!("{}: the netlist has no port {}", self.name, pin));
            }
        }
        Ok(format!("xdut {} {}", nodes.join(" "), self.name))
    }

    /// Logic level of the input that drives Z to `high`.
    pub fn input_for(&self, high: bool) -> bool {
        high != self.inverting
    }

    pub fn enable_on(&self) -> bool {
        self.enable_level == Level::High
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Pin {
    Input,
    Enable,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Kind {
    /// edge is Z's edge
    Arc(ArcKind),
    /// edge is the pin's own edge; side is the other signal pin's level
    PinCapacitance { pin: Pin, side: bool },
    /// edge is Z's edge with the driver off; side is the input's level
    ZCapacitance { side: bool },
    /// rise is the pull-up
    Resistance,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub kind: Kind,
    pub edge: Edge,
    /// index transition (s); the sweep time for resistance points
    pub transition: f64,
    /// load index (F); zero where the kind has none
    pub load: f64,
    /// external load placed on Z (F)
    pub applied: f64,
    /// resistance (ohm) that pulls Z to the other rail in a disable point, zero elsewhere
    pub pull: f64,
}

impl Point {
    pub fn label(&self) -> String {
        let kind = match self.kind {
            Kind::Arc(arc) => arc.name().to_string(),
            Kind::PinCapacitance { pin: Pin::Input, side } => format!("input_capacitance side={}", u8::from(side)),
            Kind::PinCapacitance { pin: Pin::Enable, side } => format!("enable_capacitance side={}", u8::from(side)),
            Kind::ZCapacitance { side } => format!("z_capacitance side={}", u8::from(side)),
            Kind::Resistance => "resistance".to_string(),
        };
        let pull = if self.kind == Kind::Arc(ArcKind::ThreeStateDisable) {
            format!(" pull={}", number(self.pull))
        } else {
            String::new()
        };
        format!("{} {} tr={} load={}{}", kind, self.edge, number(self.transition), number(self.load), pull)
    }
}

/// Thresholds and supply of one corner, in volts.
#[derive(Debug, Clone)]
pub struct Levels {
    pub vdd: f64,
    pub header: KitHeader,
    /// change of Z from its held level that ends a disable delay, as a share of the supply
    pub change: f64,
}

impl Levels {
    pub fn new(corner: &Corner, header: &KitHeader) -> Levels {
        Levels { vdd: corner.vdd, header: header.clone(), change: crate::spec::DEFAULT_CHANGE_PCT / 100.0 }
    }

    /// Thresholds below are shares of the supply, because a fragment gives every level as a share of `vdd`.
    fn input_threshold(&self, edge: Edge) -> f64 {
        let pct = match edge {
            Edge::Rise => self.header.input_threshold_pct_rise,
            Edge::Fall => self.header.input_threshold_pct_fall,
        };
        pct / 100.0
    }

    fn output_threshold(&self, edge: Edge) -> f64 {
        let pct = match edge {
            Edge::Rise => self.header.output_threshold_pct_rise,
            Edge::Fall => self.header.output_threshold_pct_fall,
        };
        pct / 100.0
    }

    /// Slew thresholds in the order the edge crosses them.
    fn slew_levels(&self, edge: Edge) -> (f64, f64) {
        let h = &self.header;
        match edge {
            Edge::Rise => (h.slew_lower_threshold_pct_rise / 100.0, h.slew_upper_threshold_pct_rise / 100.0),
            Edge::Fall => (h.slew_upper_threshold_pct_fall / 100.0, h.slew_lower_threshold_pct_fall / 100.0),
        }
    }

    /// Full-swing time of a straight ramp whose threshold-to-threshold time is the index transition times the derate.
    pub fn full_swing(&self, transition: f64, edge: Edge) -> f64 {
        let h = &self.header;
        let span = match edge {
            Edge::Rise => h.slew_upper_threshold_pct_rise - h.slew_lower_threshold_pct_rise,
            Edge::Fall => h.slew_upper_threshold_pct_fall - h.slew_lower_threshold_pct_fall,
        };
        transition * h.slew_derate_from_library * 100.0 / span
    }
}

pub fn number(value: f64) -> String {
    format!("{:.6e}", value)
}

/// A level as a share of the supply parameter, so that no fragment holds a number of the corner.
pub fn share(fraction: f64) -> String {
    if fraction == 0.0 {
        "0".to_string()
    } else {
        format!("'{}*vdd'", number(fraction))
    }
}

fn rail(high: bool) -> String {
    share(if high { 1.0 } else { 0.0 })
}

/// Largest time step of an arc point: a tenth of the expected output edge (1.4 times the edge's
/// on-resistance times the point's own load index), rounded down to the ladder. The input ramp
/// needs no limit of its own, because its two corners are breakpoints at which ngspice cuts the
/// step to a tenth of the ramp; a stimulus other than a straight PWL ramp would need one again.
pub fn step_for(resistance: f64, index: f64) -> f64 {
    on_ladder(1.4 * resistance * index / 10.0)
}

/// Largest time step of a point, a derived value like its applied load: arcs follow their
/// expected output edge, the on-resistance sweeps and the charge points take fixed steps.
pub fn step_of(point: &Point, resistance: f64, levels: &Levels) -> f64 {
    match point.kind {
        Kind::Arc(ArcKind::ThreeStateDisable) => disable::step(point.pull, point.load, levels.change),
        Kind::Arc(_) => step_for(resistance, point.load),
        Kind::Resistance => MAX_STEP,
        Kind::PinCapacitance { .. } | Kind::ZCapacitance { .. } => CHARGE_STEP,
    }
}

/// The largest step of the ladder that is not above `wanted`, or the smallest.
pub fn on_ladder(wanted: f64) -> f64 {
    STEP_LADDER.iter().rev().copied().find(|&step| step <= wanted * (1.0 + 1e-9)).unwrap_or(STEP_LADDER[0])
}

fn input_edge(driver: &Driver, z_edge: Edge) -> Edge {
    if driver.inverting {
        z_edge.opposite()
    } else {
        z_edge
    }
}

fn enable_edge(driver: &Driver) -> Edge {
    if driver.enable_on() {
        Edge::Rise
    } else {
        Edge::Fall
    }
}

fn disable_edge(driver: &Driver) -> Edge {
    enable_edge(driver).opposite()
}

fn levels_of(edge: Edge) -> (bool, bool) {
    match edge {
        Edge::Rise => (false, true),
        Edge::Fall => (true, false),
    }
}

/// One point's control fragment and what its output must show.
pub struct Rendered {
    pub fragment: String,
    pub expected: Expected,
    /// time (s) that the ramped source must take between the thresholds of `zd_tin`
    pub input_time: f64,
}

/// Renders one point. `resistance` is the on-resistance for Z's edge (ohm), which sizes the end time of arcs.
pub fn render(
    driver: &Driver,
    levels: &Levels,
    point: &Point,
    index: usize,
    resistance: f64,
) -> Result<Rendered, String> {
    render_with(&deck::SHIPPED, driver, levels, point, index, resistance)
}

pub fn render_with(
    templates: &deck::Templates,
    driver: &Driver,
    levels: &Levels,
    point: &Point,
    index: usize,
    resistance: f64,
) -> Result<Rendered, String> {
    render_point(templates, driver, levels, point, index, resistance, false)
}

/// Values of an arc point that follow from the pins job rather than from the point's own inputs.
pub const DERIVED: [&str; 4] = ["applied", "step", "stop", "pull"];

/// The fragment of a point before its derived values are filled in: applied load, step and stop
/// time stay symbols, and a disable pull is written as its ratio to the holding on-resistance.
/// A drift report compares this text, so that a model change which moves the on-resistance, and
/// with it every derived value, never shows as a deck edit.
pub fn symbolic(
    templates: &deck::Templates,
    driver: &Driver,
    levels: &Levels,
    point: &Point,
    resistance: f64,
) -> Result<String, String> {
    Ok(render_point(templates, driver, levels, point, 0, resistance, true)?.fragment)
}

fn render_point(
    templates: &deck::Templates,
    driver: &Driver,
    levels: &Levels,
    point: &Point,
    index: usize,
    resistance: f64,
    symbols: bool,
) -> Result<Rendered, String> {
    let mut values: BTreeMap<String, String> = BTreeMap::new();
    let mut pending: Vec<(String, String)> = Vec::new();
    let mut set = |key: &str, value: String| {
        pending.push((key.to_string(), value));
    };
    let z_edge = point.edge;
    let (z_from_high, z_to_high) = levels_of(z_edge);
    let measures_charge;
    let ramped;
    let input_time;
    let ramp_edge;
    let template = match point.kind {
        Kind::Arc(ArcKind::ThreeStateDisable) => {
            // rise is 0 to Z: the pull-down holds Z against a pull to vdd, and the reverse for fall
            measures_charge = false;
            let edge = disable_edge(driver);
            ramp_edge = edge;
            let held_high = z_edge == Edge::Fall;
            let (ramp_from, _) = levels.slew_levels(edge);
            let ramp_to = levels.input_threshold(edge);
            input_time = (ramp_to - ramp_from).abs() * levels.full_swing(point.transition, edge);
            if !(point.pull > 0.0 && point.pull.is_finite()) {
                return Err(format!("{}: a disable point needs a pull, not {}", point.label(), point.pull));
            }
            set("pull", number(point.pull));
            set("pull_to", rail(!held_high));
            set("toward", if held_high { "-" } else { "+" }.to_string());
            set("change", number(levels.change));
            set("input_threshold", share(levels.input_threshold(edge)));
            set("ramp_from", share(ramp_from));
            set("ramp_to", share(ramp_to));
            set("held_at", number(START));
            set("input_level", rail(driver.input_for(held_high)));
            set("enable_on", rail(driver.enable_on()));
            set("enable_off", rail(!driver.enable_on()));
            set("applied", number(point.applied));
            set("load", number(point.load));
            let full = levels.full_swing(point.transition, edge);
            set("stop", number(disable::stop(full, point.pull, point.load)));
            set("step", number(step_of(point, resistance, levels)));
            ramped = "ven";
            templates.three_state_disable
        }
        Kind::Arc(arc) => {
            measures_charge = false;
            let edge = match arc {
                ArcKind::Combinational => input_edge(driver, z_edge),
                _ => enable_edge(driver),
            };
            ramp_edge = edge;
            let (slew_from, slew_to) = levels.slew_levels(z_edge);
            // the ramp check ends at the input's delay threshold, so that autostop need not wait
            // for the rest of a slow ramp once Z has switched
            let (ramp_from, _) = levels.slew_levels(edge);
            let ramp_to = levels.input_threshold(edge);
            input_time = (ramp_to - ramp_from).abs() * levels.full_swing(point.transition, edge);
            set("input_threshold", share(levels.input_threshold(edge)));
            set("output_threshold", share(levels.output_threshold(z_edge)));
            set("slew_from", share(slew_from));
            set("slew_to", share(slew_to));
            set("ramp_from", share(ramp_from));
            set("ramp_to", share(ramp_to));
            set("enable_on", rail(driver.enable_on()));
            set("z_from", rail(z_from_high));
            set("applied", number(point.applied));
            set("load", number(point.load));
            let stop = START + levels.full_swing(point.transition, edge) + 8.0 * resistance * point.load + 2e-9;
            set("stop", number(stop));
            set("step", number(step_of(point, resistance, levels)));
            match arc {
                ArcKind::Combinational => {
                    ramped = "va";
                    set("input_from", rail(driver.input_for(z_from_high)));
                    set("input_to", rail(driver.input_for(z_to_high)));
                    templates.combinational
                }
                _ => {
                    ramped = "ven";
                    set("input_level", rail(driver.input_for(z_to_high)));
                    set("enable_off", rail(!driver.enable_on()));
                    templates.three_state_enable
                }
            }
        }
        Kind::PinCapacitance { pin, side } => {
            measures_charge = true;
            ramp_edge = point.edge;
            let (from, to) = levels_of(point.edge);
            let (slew_from, slew_to) = levels.slew_levels(point.edge);
            input_time = (slew_to - slew_from).abs() * levels.full_swing(point.transition, point.edge);
            set("input_threshold", share(levels.input_threshold(point.edge)));
            set("input_slew_from", share(slew_from));
            set("input_slew_to", share(slew_to));
            set(
                "pin",
                match pin {
                    Pin::Input => driver.input.clone(),
                    Pin::Enable => driver.enable.clone(),
                },
            );
            set("side", u8::from(side).to_string());
            set("applied", number(point.applied));
            let (input, enable) = match pin {
                Pin::Input => ((from, to), (side, side)),
                Pin::Enable => ((side, side), (from, to)),
            };
            set("select_input", u8::from(pin == Pin::Input).to_string());
            set("select_enable", u8::from(pin == Pin::Enable).to_string());
            set("input_from", rail(input.0));
            set("input_to", rail(input.1));
            set("enable_from", rail(enable.0));
            set("enable_to", rail(enable.1));

            // Z starts at the level that the input drives once the ramp has passed
            set("z_from", rail(input.1 != driver.inverting));
            let source = match pin {
                Pin::Input => "va",
                Pin::Enable => "ven",
            };
            set("source", source.to_string());
            ramped = source;
            charge_window(&mut set, levels, point);
            templates.pin_capacitance
        }
        Kind::ZCapacitance { side } => {
            measures_charge = true;
            ramp_edge = point.edge;
            let (slew_from, slew_to) = levels.slew_levels(point.edge);
            input_time = (slew_to - slew_from).abs() * levels.full_swing(point.transition, point.edge);
            set("output_threshold", share(levels.output_threshold(point.edge)));
            set("slew_from", share(slew_from));
            set("slew_to", share(slew_to));
            set("side", u8::from(side).to_string());
            set("input_level", rail(side));
            set("enable_off", rail(!driver.enable_on()));
            set("z_from", rail(z_from_high));
            set("z_to", rail(z_to_high));
            ramped = "vz";
            charge_window(&mut set, levels, point);
            templates.z_capacitance
        }
        Kind::Resistance => {
            measures_charge = true;
            ramp_edge = point.edge;
            // the sweep runs from 0.8 vdd up to vdd for the pull-up, and from 0.2 vdd down to 0 for the pull-down
            let high = point.edge == Edge::Rise;
            let (from, to) = if high { (0.8, 1.0) } else { (0.2, 0.0) };
            let (sweep_from, sweep_to) = if high { (0.85, 0.95) } else { (0.15, 0.05) };
            input_time = point.transition / 2.0;
            set("input_level", rail(driver.input_for(high)));
            set("enable_on", rail(driver.enable_on()));
            set("z_from", share(from));
            set("z_to", share(to));
            set("sweep_threshold", share((sweep_from + sweep_to) / 2.0));
            set("sweep_from", share(sweep_from));
            set("sweep_to", share(sweep_to));
            set("full", number(point.transition));
            set("charge_from", number(START));
            set("charge_to", number(START + point.transition));
            set("stop", number(START + point.transition + 50e-12));
            set("step", number(step_of(point, resistance, levels)));
            ramped = "vz";
            templates.resistance
        }
    };

    if !matches!(point.kind, Kind::Resistance) {
        let full = match point.kind {
            Kind::Arc(_) => levels.full_swing(point.transition, ramp_edge),
            _ => levels.full_swing(point.transition, point.edge),
        };
        set("full", number(full));
    }
    set("point", index.to_string());
    set("edge", point.edge.name().to_string());
    set("tr", number(point.transition));

    values.extend(pending);

    // read-back of what the simulator applied
    let full: f64 = values["full"].parse().map_err(|_| "bad full swing".to_string())?;
    let mut readback = Vec::new();
    let mut lines = Vec::new();
    for (source, name) in [("va", "a"), ("ven", "e"), ("vz", "z")] {
        let key0 = format!("rb_{}0", name);
        let key1 = format!("rb_{}1", name);
        lines.push(format!("let {} = @{}[pwl][1]", key0, source));
        lines.push(format!("let {} = @{}[pwl][5]", key1, source));
        let (from_key, to_key) = match (name, point.kind) {
            ("a", _) => ("a0", "a1"),
            ("e", _) => ("e0", "e1"),
            _ => ("z0", "z1"),
        };
        let wanted0 = parameter_value(template, &values, from_key, levels.vdd)?;
        let wanted1 = parameter_value(template, &values, to_key, levels.vdd)?;
        readback.push((key0, wanted0));
        readback.push((key1, wanted1));
    }
    lines.push(format!("let rb_tf = @{}[pwl][4] - @{}[pwl][2]", ramped, ramped));
    readback.push(("rb_tf".to_string(), full));
    let applied = match point.kind {
        Kind::ZCapacitance { .. } | Kind::Resistance => 0.0,
        _ => point.applied,
    };
    readback.push(("@cload[capacitance]".to_string(), applied));
    let mut printed = "print rb_a0 rb_a1 rb_e0 rb_e1 rb_z0 rb_z1 rb_tf @cload[capacitance]".to_string();
    if point.kind == Kind::Arc(ArcKind::ThreeStateDisable) {
        readback.push(("@rz[resistance]".to_string(), point.pull));
        printed.push_str(" @rz[resistance]");
    }
    lines.push(printed);
    values.insert("readback".to_string(), lines.join("\n"));

    if symbols && matches!(point.kind, Kind::Arc(_)) {
        for name in DERIVED {
            if let Some(value) = values.get_mut(name) {
                *value = if name == "pull" {
                    if !(resistance > 0.0) {
                        return Err(format!(
                            "{}: a disable point needs its holding on-resistance, not {}",
                            point.label(),
                            resistance
                        ));
                    }
                    format!("'{}*{{rhold}}'", number(point.pull / resistance))
                } else {
                    format!("{{{}}}", name)
                };
            }
        }
    }
    let fragment = deck::render(template, &values)?;
    let echo = echo_pairs(&fragment)?;
    let mut measures: Vec<String> =
        ["zd_delay", "zd_slew", "zd_tin", "zd_hold"].iter().map(|name| name.to_string()).collect();
    if measures_charge {
        measures.push("zd_q".to_string());
    }
    if point.kind == Kind::Arc(ArcKind::ThreeStateDisable) {
        measures.extend(disable::HELD.iter().map(|name| name.to_string()));
    }
    Ok(Rendered { fragment, expected: Expected { point: index, echo, measures, readback }, input_time })
}

fn charge_window(set: &mut impl FnMut(&str, String), levels: &Levels, point: &Point) {
    let full = levels.full_swing(point.transition, point.edge);
    set("charge_from", number(0.0));
    set("charge_to", number(START + full + SETTLE));
    set("stop", number(START + full + SETTLE + 50e-12));
    set("step", number(step_of(point, 0.0, levels)));
}

/// The value in volts that a fragment gives an alterparam, looked up through its placeholder.
fn parameter_value(
    template: &str,
    values: &BTreeMap<String, String>,
    parameter: &str,
    vdd: f64,
) -> Result<f64, String> {
    let prefix = format!("alterparam {}=", parameter);
    let line = template
        .lines()
        .find(|line| line.starts_with(&prefix))
        .ok_or_else(|| format!("template sets no {}", parameter))?;
    let text = &line[prefix.len()..];
    let value = match text.strip_prefix('{').and_then(|rest| rest.strip_suffix('}')) {
        Some(name) => values.get(name).ok_or_else(|| format!("no value for {}", name))?.clone(),
        None => text.to_string(),
    };
    let number = |text: &str| text.parse::<f64>().map_err(|_| format!("{} is no level: {}", parameter, value));
    match value.strip_prefix('\'').and_then(|rest| rest.strip_suffix("*vdd'")) {
        Some(fraction) => Ok(number(fraction)? * vdd),
        None => number(&value),
    }
}

fn echo_pairs(fragment: &str) -> Result<Vec<(String, String)>, String> {
    let line = fragment
        .lines()
        .find(|line| line.starts_with("echo \"zd_point "))
        .ok_or_else(|| "fragment has no zd_point echo".to_string())?;
    let inner = line.trim_start_matches("echo \"zd_point ").trim_end_matches('"');
    let mut words = inner.split_whitespace();
    words.next();
    words
        .map(|word| {
            word.split_once('=')
                .map(|(key, value)| (key.to_string(), value.to_string()))
                .ok_or_else(|| format!("echo word {} is not key=value", word))
        })
        .collect()
}

/// The whole deck of one job: bench circuit around the point fragments.
pub fn deck(driver: &Driver, fragments: &[String]) -> Result<String, String> {
    deck_with(&deck::SHIPPED, driver, fragments)
}

pub fn deck_with(templates: &deck::Templates, driver: &Driver, fragments: &[String]) -> Result<String, String> {
    let mut values = BTreeMap::new();
    values.insert("cell".to_string(), driver.name.clone());
    values.insert("instance".to_string(), driver.instance()?);
    values.insert("points".to_string(), fragments.join(""));
    deck::render(templates.bench, &values)
}

/// An inverting driver with an active-low enable and no devices, for unit tests.
#[cfg(test)]
pub(crate) fn test_driver() -> Driver {
    let text = ".subckt cell A TE_B VGND VNB VPB VPWR Z\n.ends\n";
    Driver {
        name: "cell".to_string(),
        input: "A".to_string(),
        enable: "TE_B".to_string(),
        enable_level: Level::Low,
        inverting: true,
        subcircuit: crate::netlist::subcircuit(text, "cell", std::path::Path::new("cell.sp"))
            .expect("the test subcircuit parses"),
    }
}

#[cfg(test)]
mod tests {
    use crate::simulate::deck;

    /// The derived values of fixed points. A change here changes the decks that every arc point
    /// simulates while its deck field stays the same, so DERIVATION must change with it.
    #[test]
    fn derived_values_are_pinned_to_their_derivation_version() {
        assert_eq!(DERIVATION, 1, "the pinned values below belong to derivation 1");
        let levels = levels();
        let enable = Point {
            kind: Kind::Arc(ArcKind::ThreeStateEnable),
            edge: Edge::Fall,
            transition: 0.16e-9,
            load: 12e-15,
            applied: 9e-15,
            pull: 0.0,
        };
        let disable =
            Point { kind: Kind::Arc(ArcKind::ThreeStateDisable), pull: disable::pull(3000.0, 25.0), ..enable };
        assert_eq!(step_of(&enable, 3000.0, &levels), 5e-12);
        assert_eq!(step_of(&disable, 3000.0, &levels), 5e-12);
        assert_eq!(disable.pull, 75e3);
        let stop = |point: &Point| -> f64 {
            let fragment = render_with(&deck::SHIPPED, &driver(), &levels, point, 0, 3000.0).unwrap().fragment;
            let line = fragment.lines().find(|line| line.starts_with("tran ")).unwrap().to_string();
            line.split_whitespace().nth(2).unwrap().parse().unwrap()
        };
        // start, full swing of 0.16 ns at 20 to 80 %, eight RC of the index and 2 ns; the pull's RC for a disable point
        assert!((stop(&enable) - 2.6046667e-9).abs() < 1e-15, "{}", stop(&enable));
        assert!((stop(&disable) - 3.2166667e-9).abs() < 1e-15, "{}", stop(&disable));
    }

    use super::*;
    use crate::common::sky130_header;

    fn driver() -> Driver {
        test_driver()
    }

    fn levels() -> Levels {
        Levels { vdd: 1.8, header: sky130_header(), change: 0.1 }
    }

    fn arc(transition: f64, load: f64) -> Point {
        Point {
            kind: Kind::Arc(ArcKind::ThreeStateEnable),
            edge: Edge::Fall,
            transition,
            load,
            applied: load - 2e-15,
            pull: 0.0,
        }
    }

    fn tran_line(fragment: &str) -> String {
        fragment.lines().find(|line| line.starts_with("tran ")).expect("fragment runs a transient").to_string()
    }

    #[test]
    fn step_rounds_down_to_the_ladder() {
        // 1.4 R C of exactly ten times each ladder value, then just short of it
        for step in STEP_LADDER {
            let resistance = 10.0 * step / (1.4 * 1e-15);
            assert_eq!(step_for(resistance, 1e-15), step, "step {}", step);
            if step > STEP_LADDER[0] {
                assert!(step_for(resistance, 0.999e-15) < step, "step {}", step);
            }
        }
        assert_eq!(step_for(1e6, 1e-12), 20e-12);
        assert_eq!(step_for(10.0, 1e-15), 0.5e-12);
    }

    #[test]
    fn step_follows_the_expected_output_edge() {
        // 1.4 * 10 kohm * 5 fF = 70 ps, a tenth is 7 ps
        assert_eq!(step_for(10e3, 5e-15), 5e-12);
        // 1.4 * 800 ohm * 6 fF = 6.7 ps
        assert_eq!(step_for(800.0, 6e-15), 0.5e-12);
        // 1.4 * 2.47 kohm * 51.7 fF = 179 ps
        assert_eq!(step_for(2470.0, 51.7e-15), 10e-12);
        // 140 ps and 210 ps
        assert_eq!(step_for(10e3, 10e-15), 10e-12);
        assert_eq!(step_for(10e3, 15e-15), 20e-12);
    }

    #[test]
    fn step_ignores_the_input_ramp() {
        let fast = render(&driver(), &levels(), &arc(10e-12, 100e-15), 0, 2470.0).unwrap();
        let slow = render(&driver(), &levels(), &arc(1.5e-9, 100e-15), 0, 2470.0).unwrap();
        assert!(tran_line(&fast.fragment).starts_with("tran 2.000000e-11 "), "{}", fast.fragment);
        assert!(tran_line(&slow.fragment).starts_with("tran 2.000000e-11 "), "{}", slow.fragment);
    }

    #[test]
    fn ramp_check_spans_the_lower_slew_threshold_to_the_delay_threshold() {
        // 20 % to 50 % of a ramp whose 20 to 80 % time is the transition
        let rendered = render(&driver(), &levels(), &arc(300e-12, 5e-15), 0, 1e3).unwrap();
        assert!((rendered.input_time - 150e-12).abs() < 1e-18, "{}", rendered.input_time);
        let mut derated = levels();
        derated.header.slew_derate_from_library = 0.5;
        let rendered = render(&driver(), &derated, &arc(300e-12, 5e-15), 0, 1e3).unwrap();
        assert!((rendered.input_time - 75e-12).abs() < 1e-18, "{}", rendered.input_time);
        let sweep =
            Point { kind: Kind::Resistance, edge: Edge::Fall, transition: 10e-9, load: 0.0, applied: 0.0, pull: 0.0 };
        let rendered = render(&driver(), &levels(), &sweep, 0, 0.0).unwrap();
        assert!((rendered.input_time - 5e-9).abs() < 1e-18, "{}", rendered.input_time);
        let pin = Point {
            kind: Kind::PinCapacitance { pin: Pin::Enable, side: true },
            edge: Edge::Rise,
            transition: CAPACITANCE_RAMP,
            load: 0.0,
            applied: 0.5e-15,
            pull: 0.0,
        };
        let rendered = render(&driver(), &levels(), &pin, 0, 0.0).unwrap();
        assert!((rendered.input_time - CAPACITANCE_RAMP).abs() < 1e-18, "{}", rendered.input_time);
    }

    fn alterparam<'f>(fragment: &'f str, name: &str) -> &'f str {
        let prefix = format!("alterparam {}=", name);
        fragment
            .lines()
            .find_map(|line| line.strip_prefix(prefix.as_str()))
            .unwrap_or_else(|| panic!("no {} in {}", name, fragment))
    }

    #[test]
    fn disable_point_holds_z_against_the_pull_of_its_edge() {
        // the test driver inverts and is enabled by TE_B low, so the disabling ramp rises
        let point = |edge: Edge| Point {
            kind: Kind::Arc(ArcKind::ThreeStateDisable),
            edge,
            transition: 0.1e-9,
            load: 10e-15,
            applied: 7e-15,
            pull: 100e3,
        };
        let rise = render(&driver(), &levels(), &point(Edge::Rise), 0, 4e3).unwrap();
        let fall = render(&driver(), &levels(), &point(Edge::Fall), 0, 4e3).unwrap();
        for (rendered, pull_to, input, toward) in
            [(&rise, "'1.000000e0*vdd'", "'1.000000e0*vdd'", "+"), (&fall, "0", "0", "-")]
        {
            let text = &rendered.fragment;
            assert_eq!(alterparam(text, "rz"), "1.000000e5");
            assert_eq!(alterparam(text, "z0"), pull_to);
            assert_eq!(alterparam(text, "a0"), input);
            assert_eq!(alterparam(text, "e0"), "0");
            assert_eq!(alterparam(text, "e1"), "'1.000000e0*vdd'");
            assert!(text.contains(&format!("let zd_target = zd_op {} 1.000000e-1*zd_vdd", toward)), "{text}");
            assert!(text.find("\nop\n").unwrap() < text.find("alterparam dout=$&zd_target").unwrap());
            assert!(text.find("alterparam dout=$&zd_target").unwrap() < text.find("\ntran ").unwrap());
            assert!(rendered.expected.readback.contains(&("@rz[resistance]".to_string(), 100e3)));
            for name in disable::HELD {
                assert!(rendered.expected.measures.iter().any(|measure| measure == name), "{name}");
            }
            assert!(rendered.expected.echo.contains(&("pull".to_string(), "1.000000e5".to_string())));
        }
        // 100 kohm on 10 fF: 1 ns, so the step is a tenth of its tenth, 10 ps, and the end one time constant on
        assert!(tran_line(&rise.fragment).starts_with("tran 1.000000e-11 "), "{}", rise.fragment);
        assert!(render(&driver(), &levels(), &Point { pull: 0.0, ..point(Edge::Rise) }, 0, 4e3).is_err());
    }

    #[test]
    fn a_point_renders_alike_whatever_its_neighbours() {
        let point = arc(0.35e-9, 8e-15);
        let alone = render(&driver(), &levels(), &point, 0, 1500.0).unwrap();
        let neighbour = arc(0.01e-9, 100e-15);
        let _ = render(&driver(), &levels(), &neighbour, 0, 1500.0).unwrap();
        let later = render(&driver(), &levels(), &point, 1, 1500.0).unwrap();
        assert_eq!(
            alone.fragment.replace("zd_point 0 ", "zd_point 1 ").replace("zd_end 0", "zd_end 1"),
            later.fragment
        );
        assert!(tran_line(&alone.fragment).starts_with("tran 1.000000e-12 "), "{}", alone.fragment);
    }
}
