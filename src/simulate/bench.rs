use std::collections::BTreeMap;

use crate::common::{ArcKind, Corner, Edge, KitHeader, Level};
use crate::netlist::Subcircuit;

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
/// A gate's bench takes its input's capacitance alone, because the other input has a bench of
/// its own, and at one side level where it has no other input.
pub fn pins_points(driver: &Driver) -> Vec<Point> {
    if driver.gate.is_some() {
        return gate_pins_points(driver);
    }
    let mut points = Vec::new();
    let edges = [Edge::Rise, Edge::Fall];
    for pin in [Pin::Input, Pin::Enable] {
        for side in [false, true] {
            for edge in edges {
                points.push(pin_point(pin, side, edge));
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

fn gate_pins_points(driver: &Driver) -> Vec<Point> {
    let sides: &[bool] = if driver.enable.is_empty() { &[false] } else { &[false, true] };
    let mut points = Vec::new();
    for &side in sides {
        for edge in [Edge::Rise, Edge::Fall] {
            points.push(pin_point(Pin::Input, side, edge));
        }
    }
    points.extend(resistance_points());
    points
}

fn pin_point(pin: Pin, side: bool, edge: Edge) -> Point {
    Point {
        kind: Kind::PinCapacitance { pin, side },
        edge,
        transition: CAPACITANCE_RAMP,
        load: 0.0,
        applied: 0.5e-15,
        pull: 0.0,
    }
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
    /// a gate's bench: its output is Y, never three-state, and `enable` names the other input
    /// (empty where there is none), held at `enable_level` through the enable's source
    pub gate: Option<GateSide>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct GateSide {
    /// Y while the other input is at its other level, where that input sets it alone
    pub forced: Option<bool>,
}

impl Driver {
    /// The cell, or a gate's cell and the input of this bench, as job labels and folders name it.
    pub fn bench_name(&self) -> String {
        match self.gate {
            Some(_) => format!("{}/{}", self.name, self.input),
            None => self.name.clone(),
        }
    }

    pub fn bench_tag(&self) -> String {
        match self.gate {
            Some(_) => format!("_{}", self.input),
            None => String::new(),
        }
    }

    pub fn output(&self) -> &str {
        if self.gate.is_some() {
            crate::common::GATE_OUTPUT
        } else {
            "Z"
        }
    }

    /// Port map onto the bench's nodes; a port that is neither a signal pin nor a kit supply fails.
    pub fn instance(&self) -> Result<String, String> {
        let mut nodes = Vec::new();
        for port in &self.subcircuit.ports {
            let node = match port.as_str() {
                "VPWR" | "VPB" => "vpwr",
                "VGND" | "VNB" => "vgnd",
                name if name == self.output() => "z",
                name if name == self.input => "a",
                name if name == self.enable => "en",
                other => return Err(format!("{}: port {} is no pin of the spec's cell", self.name, other)),
            };
            nodes.push(node);
        }
        for (pin, node) in [(self.input.as_str(), "a"), (self.enable.as_str(), "en"), (self.output(), "z")] {
            if pin.is_empty() && self.gate.is_some() {
                continue;
            }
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
    pub fn input_threshold(&self, edge: Edge) -> f64 {
        let pct = match edge {
            Edge::Rise => self.header.input_threshold_pct_rise,
            Edge::Fall => self.header.input_threshold_pct_fall,
        };
        pct / 100.0
    }

    pub fn output_threshold(&self, edge: Edge) -> f64 {
        let pct = match edge {
            Edge::Rise => self.header.output_threshold_pct_rise,
            Edge::Fall => self.header.output_threshold_pct_fall,
        };
        pct / 100.0
    }

    /// Slew thresholds in the order the edge crosses them.
    pub fn slew_levels(&self, edge: Edge) -> (f64, f64) {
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

#[derive(Debug, Clone)]
pub struct Outcome {
    pub point: Point,
    pub values: BTreeMap<String, f64>,
    /// measures that ngspice could not take, in a lenient job only
    pub failed: Vec<(String, String)>,
}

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

/// External load placed on Z for a load index: Z's own capacitance for the edge is taken out,
/// because OpenSTA adds it to the net.
pub fn applied_load(pins: &Pins, edge: Edge, index: f64) -> Result<f64, String> {
    let applied = index - pins.z.of(edge);
    if applied < 0.0 {
        return Err(format!("load index {} F lies below Z's own {} capacitance {} F", index, edge, pins.z.of(edge)));
    }
    Ok(applied)
}

/// Load index of a table of Z's edge: that edge's own capacitance plus the spec's load.
pub fn load_index(pins: &Pins, edge: Edge, load_pf: &[f64]) -> Vec<f64> {
    load_pf.iter().map(|pf| pins.z.of(edge) + pf * 1e-12).collect()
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

pub fn rail(high: bool) -> String {
    share(if high { 1.0 } else { 0.0 })
}

/// Largest time step of an arc point: a tenth of the expected output edge (1.4 times the edge's
/// on-resistance times the point's own load index), rounded down to the ladder. The input ramp
/// needs no limit of its own, because its two corners are breakpoints at which ngspice cuts the
/// step to a tenth of the ramp; a stimulus other than a straight PWL ramp would need one again.
pub fn step_for(resistance: f64, index: f64) -> f64 {
    on_ladder(1.4 * resistance * index / 10.0)
}

/// The largest step of the ladder that is not above `wanted`, or the smallest.
pub fn on_ladder(wanted: f64) -> f64 {
    STEP_LADDER.iter().rev().copied().find(|&step| step <= wanted * (1.0 + 1e-9)).unwrap_or(STEP_LADDER[0])
}

pub fn input_edge(driver: &Driver, z_edge: Edge) -> Edge {
    if driver.inverting {
        z_edge.opposite()
    } else {
        z_edge
    }
}

pub fn enable_edge(driver: &Driver) -> Edge {
    if driver.enable_on() {
        Edge::Rise
    } else {
        Edge::Fall
    }
}

pub fn disable_edge(driver: &Driver) -> Edge {
    enable_edge(driver).opposite()
}

pub fn levels_of(edge: Edge) -> (bool, bool) {
    match edge {
        Edge::Rise => (false, true),
        Edge::Fall => (true, false),
    }
}

/// Values that the combinational and enable arcs share. The input ramp takes `edge`, and the end
/// time follows the on-resistance of Z's edge.
pub fn arc_values(
    driver: &Driver,
    levels: &Levels,
    point: &Point,
    resistance: f64,
    edge: Edge,
) -> (Vec<(String, String)>, f64) {
    let mut values = Vec::new();
    let mut set = |key: &str, value: String| values.push((key.to_string(), value));
    let z_edge = point.edge;
    let (z_from_high, _) = levels_of(z_edge);
    let (slew_from, slew_to) = levels.slew_levels(z_edge);

    // the ramp check ends at the input's delay threshold, so that autostop need not wait
    // for the rest of a slow ramp once Z has switched
    let (ramp_from, _) = levels.slew_levels(edge);
    let ramp_to = levels.input_threshold(edge);
    let full = levels.full_swing(point.transition, edge);
    let input_time = (ramp_to - ramp_from).abs() * full;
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
    set("stop", number(START + full + 8.0 * resistance * point.load + 2e-9));
    set("step", number(step_for(resistance, point.load)));
    set("full", number(full));
    (values, input_time)
}

/// Measures that every point prints.
pub const MEASURES: [&str; 4] = ["zd_delay", "zd_slew", "zd_tin", "zd_hold"];

/// One kind's part of a point: its template, the values that fill it, the source that it ramps,
/// the time that the ramp must take between the thresholds of `zd_tin`, and its measures.
pub struct Arm {
    pub template: &'static str,
    pub values: Vec<(String, String)>,
    pub ramped: &'static str,
    pub input_time: f64,
    pub measures: Vec<String>,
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
        gate: None,
    }
}

/// The bench of a NAND's input A, with B held high.
#[cfg(test)]
pub(crate) fn test_gate() -> Driver {
    let text = ".subckt nand A B VGND VNB VPB VPWR Y\n.ends\n";
    Driver {
        name: "nand".to_string(),
        input: "A".to_string(),
        enable: "B".to_string(),
        enable_level: Level::High,
        inverting: true,
        subcircuit: crate::netlist::subcircuit(text, "nand", std::path::Path::new("nand.sp"))
            .expect("the test subcircuit parses"),
        gate: Some(GateSide { forced: Some(true) }),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn gate(text: &str, name: &str, input: &str, enable: &str) -> Driver {
        Driver {
            name: name.to_string(),
            input: input.to_string(),
            enable: enable.to_string(),
            subcircuit: crate::netlist::subcircuit(text, name, std::path::Path::new("gate.sp")).unwrap(),
            ..test_gate()
        }
    }

    #[test]
    fn a_gate_bench_holds_its_other_input_through_the_enable_source() {
        assert_eq!(test_gate().instance().unwrap(), "xdut a en vgnd vgnd vpwr vpwr z nand");
        let nand = ".subckt nand A B VGND VNB VPB VPWR Y\n.ends\n";
        assert_eq!(gate(nand, "nand", "B", "A").instance().unwrap(), "xdut en a vgnd vgnd vpwr vpwr z nand");
        let inverter = ".subckt inv A VGND VNB VPB VPWR Y\n.ends\n";
        assert_eq!(gate(inverter, "inv", "A", "").instance().unwrap(), "xdut a vgnd vgnd vpwr vpwr z inv");
        assert_eq!((test_gate().bench_name(), test_gate().bench_tag()), ("nand/A".to_string(), "_A".to_string()));
        assert_eq!((test_driver().bench_name(), test_driver().bench_tag()), ("cell".to_string(), String::new()));
    }

    #[test]
    fn a_gate_without_y_or_with_a_stray_port_fails() {
        let on_z = ".subckt nand A B VGND VNB VPB VPWR Z\n.ends\n";
        assert!(gate(on_z, "nand", "A", "B").instance().unwrap_err().contains("port Z is no pin"));
        let stray = ".subckt nand A B C VGND VNB VPB VPWR Y\n.ends\n";
        assert!(gate(stray, "nand", "A", "B").instance().unwrap_err().contains("port C is no pin"));
        let one_input = ".subckt inv A VGND VNB VPB VPWR Y\n.ends\n";
        assert!(gate(one_input, "inv", "A", "B").instance().unwrap_err().contains("has no port B"));
    }

    #[test]
    fn a_gate_bench_measures_its_own_input_alone() {
        let kinds = |driver: &Driver| -> Vec<(Kind, Edge)> {
            pins_points(driver).iter().map(|point| (point.kind, point.edge)).collect()
        };
        let input = |side| Kind::PinCapacitance { pin: Pin::Input, side };
        let both = vec![
            (input(false), Edge::Rise),
            (input(false), Edge::Fall),
            (input(true), Edge::Rise),
            (input(true), Edge::Fall),
            (Kind::Resistance, Edge::Rise),
            (Kind::Resistance, Edge::Fall),
        ];
        assert_eq!(kinds(&test_gate()), both);
        let inverter = gate(".subckt inv A VGND VNB VPB VPWR Y\n.ends\n", "inv", "A", "");
        assert_eq!(kinds(&inverter), [&both[..2], &both[4..]].concat());
        assert_eq!(pins_points(&test_driver()).len(), 14);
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
    fn load_index_takes_each_edge_its_own_capacitance() {
        let pins = Pins {
            input: RiseFall { rise: 1e-15, fall: 1e-15 },
            enable: RiseFall { rise: 1e-15, fall: 1e-15 },
            z: RiseFall { rise: 2.853e-15, fall: 2.827e-15 },
            resistance: RiseFall { rise: 4.94e3, fall: 1.61e3 },
        };
        let rise = load_index(&pins, Edge::Rise, &[0.0005, 0.0013]);
        let fall = load_index(&pins, Edge::Fall, &[0.0005, 0.0013]);
        assert!((rise[0] - 3.353e-15).abs() < 1e-21 && (rise[1] - 4.153e-15).abs() < 1e-21, "{:?}", rise);
        assert!((fall[0] - 3.327e-15).abs() < 1e-21 && (fall[1] - 4.127e-15).abs() < 1e-21, "{:?}", fall);
        assert!((applied_load(&pins, Edge::Fall, fall[0]).unwrap() - 0.5e-15).abs() < 1e-21);
        assert!(applied_load(&pins, Edge::Rise, 2.8e-15).is_err());
    }
}
