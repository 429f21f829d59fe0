use crate::common::Edge;
use crate::simulate::bench::{self, Arm, Driver, Kind, Levels, Outcome, Pin, Point, RiseFall};
use crate::simulate::deck::Templates;

/// A signal pin ramps through its own source while the other pin sits at `side`.
pub fn pin_arm(templates: &Templates, driver: &Driver, levels: &Levels, point: &Point, pin: Pin, side: bool) -> Arm {
    let mut values = Vec::new();
    let mut set = |key: &str, value: String| values.push((key.to_string(), value));
    let (from, to) = bench::levels_of(point.edge);
    let (slew_from, slew_to) = levels.slew_levels(point.edge);
    let input_time = (slew_to - slew_from).abs() * levels.full_swing(point.transition, point.edge);
    set("input_threshold", bench::share(levels.input_threshold(point.edge)));
    set("input_slew_from", bench::share(slew_from));
    set("input_slew_to", bench::share(slew_to));
    set(
        "pin",
        match pin {
            Pin::Input => driver.input.clone(),
            Pin::Enable => driver.enable.clone(),
        },
    );
    set("side", u8::from(side).to_string());
    set("applied", bench::number(point.applied));
    let (input, enable) = match pin {
        Pin::Input => ((from, to), (side, side)),
        Pin::Enable => ((side, side), (from, to)),
    };
    set("select_input", u8::from(pin == Pin::Input).to_string());
    set("select_enable", u8::from(pin == Pin::Enable).to_string());
    set("input_from", bench::rail(input.0));
    set("input_to", bench::rail(input.1));
    set("enable_from", bench::rail(enable.0));
    set("enable_to", bench::rail(enable.1));

    // Z starts at the level that the input drives once the ramp has passed, or that a gate's other
    // input sets while it is at its controlling level
    let forced = driver.gate.and_then(|gate| gate.forced).filter(|_| enable.0 != driver.enable_on());
    set("z_from", bench::rail(forced.unwrap_or(input.1 != driver.inverting)));
    let source = match pin {
        Pin::Input => "va",
        Pin::Enable => "ven",
    };
    set("source", source.to_string());
    charge_window(&mut set, levels, point);
    Arm { template: templates.pin_capacitance, values, ramped: source, input_time, measures: measures() }
}

/// Z ramps through its source with the driver off and the input at `side`.
pub fn z_arm(templates: &Templates, driver: &Driver, levels: &Levels, point: &Point, side: bool) -> Arm {
    let mut values = Vec::new();
    let mut set = |key: &str, value: String| values.push((key.to_string(), value));
    let (z_from_high, z_to_high) = bench::levels_of(point.edge);
    let (slew_from, slew_to) = levels.slew_levels(point.edge);
    let input_time = (slew_to - slew_from).abs() * levels.full_swing(point.transition, point.edge);
    set("output_threshold", bench::share(levels.output_threshold(point.edge)));
    set("slew_from", bench::share(slew_from));
    set("slew_to", bench::share(slew_to));
    set("side", u8::from(side).to_string());
    set("input_level", bench::rail(side));
    set("enable_off", bench::rail(!driver.enable_on()));
    set("z_from", bench::rail(z_from_high));
    set("z_to", bench::rail(z_to_high));
    charge_window(&mut set, levels, point);
    Arm { template: templates.z_capacitance, values, ramped: "vz", input_time, measures: measures() }
}

/// Measures of the points that collect charge.
pub fn measures() -> Vec<String> {
    bench::MEASURES.iter().chain(&["zd_q"]).map(|name| name.to_string()).collect()
}

fn charge_window(set: &mut impl FnMut(&str, String), levels: &Levels, point: &Point) {
    let full = levels.full_swing(point.transition, point.edge);
    set("charge_from", bench::number(0.0));
    set("charge_to", bench::number(bench::START + full + bench::SETTLE));
    set("stop", bench::number(bench::START + full + bench::SETTLE + 50e-12));
    set("step", bench::number(bench::CHARGE_STEP));
    set("full", bench::number(full));
}

pub fn charge(outcome: &Outcome) -> Result<f64, String> {
    outcome.values.get("zd_q").copied().ok_or_else(|| format!("{}: no charge measured", outcome.point.label()))
}

/// Swing (V) of the ramped source as ngspice read it back, so that a point's derived values
/// follow from its own record and never from the corner that asked for it.
pub fn swing(outcome: &Outcome) -> Result<f64, String> {
    let name = match outcome.point.kind {
        Kind::PinCapacitance { pin: Pin::Input, .. } => "a",
        Kind::PinCapacitance { pin: Pin::Enable, .. } => "e",
        _ => "z",
    };
    let level = |end: u8| {
        let key = format!("rb_{}{}", name, end);
        outcome.values.get(&key).copied().ok_or_else(|| format!("{}: no read-back {}", outcome.point.label(), key))
    };
    let swing = (level(1)? - level(0)?).abs();
    if swing <= 0.0 || !swing.is_finite() {
        return Err(format!("{}: the ramped source does not swing", outcome.point.label()));
    }
    Ok(swing)
}

/// Charge over swing, with the sign that the source must see for the edge.
pub fn capacitance_of(outcome: &Outcome) -> Result<f64, String> {
    let q = charge(outcome)?;
    let sign = match outcome.point.edge {
        Edge::Rise => -1.0,
        Edge::Fall => 1.0,
    };
    if q * sign <= 0.0 {
        return Err(format!("{}: charge {} C has the wrong sign for the edge", outcome.point.label(), q));
    }
    Ok(q.abs() / swing(outcome)?)
}

/// Input, enable and Z capacitance of a pins job, each the mean of its points of one edge. A
/// gate's bench measures its input alone, and its output is never three-state, so the other two
/// are 0.
pub fn capacitances(outcomes: &[Outcome], gate: bool) -> Result<[RiseFall; 3], String> {
    let mean = |select: &dyn Fn(&Kind) -> bool, edge: Edge| -> Result<f64, String> {
        let chosen: Vec<&Outcome> =
            outcomes.iter().filter(|outcome| select(&outcome.point.kind) && outcome.point.edge == edge).collect();
        if chosen.is_empty() {
            return Err("no capacitance point was run".to_string());
        }
        let mut sum = 0.0;
        for outcome in &chosen {
            sum += capacitance_of(outcome)?;
        }
        Ok(sum / chosen.len() as f64)
    };
    let pair = |select: &dyn Fn(&Kind) -> bool| -> Result<RiseFall, String> {
        Ok(RiseFall { rise: mean(select, Edge::Rise)?, fall: mean(select, Edge::Fall)? })
    };
    let input = pair(&|kind| matches!(kind, Kind::PinCapacitance { pin: Pin::Input, .. }))?;
    if gate {
        let other =
            |kind: &Kind| matches!(kind, Kind::ZCapacitance { .. } | Kind::PinCapacitance { pin: Pin::Enable, .. });
        if let Some(outcome) = outcomes.iter().find(|outcome| other(&outcome.point.kind)) {
            return Err(format!("{}: a gate's pins job has no such point", outcome.point.label()));
        }
        let none = RiseFall { rise: 0.0, fall: 0.0 };
        return Ok([input, none, none]);
    }
    let z = pair(&|kind| matches!(kind, Kind::ZCapacitance { .. }))?;
    let enable = pair(&|kind| matches!(kind, Kind::PinCapacitance { pin: Pin::Enable, .. }))?;
    Ok([input, enable, z])
}

#[cfg(test)]
mod tests {
    use super::*;

    fn outcome(kind: Kind, edge: Edge, q: f64, swing: f64) -> Outcome {
        let point = Point { kind, edge, transition: bench::CAPACITANCE_RAMP, load: 0.0, applied: 0.0, pull: 0.0 };
        let values = [("zd_q", q), ("rb_a0", 0.0), ("rb_a1", swing), ("rb_e0", swing), ("rb_e1", 0.0)]
            .into_iter()
            .chain([("rb_z0", 0.0), ("rb_z1", swing)])
            .map(|(name, value)| (name.to_string(), value))
            .collect();
        Outcome { point, values, failed: Vec::new() }
    }

    #[test]
    fn a_gate_starts_y_where_its_other_input_sets_it() {
        let levels = Levels::new(
            &crate::common::Corner { name: "tt".into(), process: "tt".into(), temp: 25.0, vdd: 1.8 },
            &crate::common::sky130_header(),
        );
        let start = |driver: &Driver, side: bool, edge: Edge| {
            let point = Point { edge, ..bench::pins_points(driver)[0] };
            let arm = pin_arm(&crate::simulate::deck::SHIPPED, driver, &levels, &point, Pin::Input, side);
            arm.values.into_iter().find(|(name, _)| name == "z_from").unwrap().1
        };
        // B low holds a NAND's Y high whatever A does; B high lets A drive it
        let nand = bench::test_gate();
        assert_eq!(start(&nand, false, Edge::Rise), bench::rail(true));
        assert_eq!(start(&nand, false, Edge::Fall), bench::rail(true));
        assert_eq!(start(&nand, true, Edge::Rise), bench::rail(false));
        assert_eq!(start(&nand, true, Edge::Fall), bench::rail(true));
        // a driver's Z starts where its input drives it at either enable level
        let driver = bench::test_driver();
        assert_eq!(start(&driver, false, Edge::Rise), bench::rail(false));
        assert_eq!(start(&driver, true, Edge::Rise), bench::rail(false));
    }

    #[test]
    fn a_gate_has_no_enable_or_output_capacitance_and_no_such_point() {
        let input = |side| Kind::PinCapacitance { pin: Pin::Input, side };
        let outcomes =
            vec![outcome(input(true), Edge::Rise, -3e-15, 1.8), outcome(input(false), Edge::Fall, 2e-15, 1.8)];
        let [found, enable, z] = capacitances(&outcomes, true).unwrap();
        assert!((found.rise - 3e-15 / 1.8).abs() < 1e-21 && (found.fall - 2e-15 / 1.8).abs() < 1e-21);
        assert_eq!((enable.rise, enable.fall, z.rise, z.fall), (0.0, 0.0, 0.0, 0.0));
        assert!(capacitances(&outcomes, false).unwrap_err().contains("no capacitance point"));
        let mut stray = outcomes.clone();
        stray.push(outcome(Kind::ZCapacitance { side: false }, Edge::Rise, -1e-15, 1.8));
        assert!(capacitances(&stray, true).unwrap_err().contains("a gate's pins job has no such point"));
    }

    #[test]
    fn charge_just_past_zero_on_either_edge() {
        let input = Kind::PinCapacitance { pin: Pin::Input, side: false };
        assert!((capacitance_of(&outcome(input, Edge::Rise, -3.6e-15, 1.8)).unwrap() - 2e-15).abs() < 1e-27);
        assert!((capacitance_of(&outcome(input, Edge::Fall, 3.6e-15, 1.8)).unwrap() - 2e-15).abs() < 1e-27);
        for (edge, q) in [(Edge::Rise, 1e-21), (Edge::Rise, 0.0), (Edge::Fall, -1e-21), (Edge::Fall, 0.0)] {
            assert!(capacitance_of(&outcome(input, edge, q, 1.8)).unwrap_err().contains("wrong sign"), "{edge} {q}");
        }
    }

    #[test]
    fn each_kind_reads_the_swing_of_its_own_source() {
        let enable = outcome(Kind::PinCapacitance { pin: Pin::Enable, side: true }, Edge::Fall, 1e-15, 1.6);
        assert_eq!(swing(&enable).unwrap(), 1.6);
        let mut z = outcome(Kind::ZCapacitance { side: false }, Edge::Rise, -1e-15, 1.95);
        assert_eq!(swing(&z).unwrap(), 1.95);
        z.values.insert("rb_z1".to_string(), 0.0);
        assert!(swing(&z).unwrap_err().contains("does not swing"));
        z.values.remove("rb_z1");
        assert!(swing(&z).unwrap_err().contains("no read-back rb_z1"));
    }

    #[test]
    fn a_missing_charge_or_point_fails() {
        let mut missing = outcome(Kind::ZCapacitance { side: false }, Edge::Rise, -1e-15, 1.8);
        missing.values.remove("zd_q");
        assert!(capacitance_of(&missing).unwrap_err().contains("no charge measured"));
        let only_z = [outcome(Kind::ZCapacitance { side: false }, Edge::Rise, -1e-15, 1.8)];
        assert!(capacitances(&only_z, false).unwrap_err().contains("no capacitance point"));
    }

    #[test]
    fn capacitance_points_collect_charge_over_a_fixed_window() {
        let levels = Levels { vdd: 1.8, header: crate::common::sky130_header(), change: 0.1 };
        let point = Point {
            kind: Kind::ZCapacitance { side: true },
            edge: Edge::Fall,
            transition: bench::CAPACITANCE_RAMP,
            load: 0.0,
            applied: 0.0,
            pull: 0.0,
        };
        let arm = z_arm(&crate::simulate::deck::SHIPPED, &bench::test_driver(), &levels, &point, true);
        let value = |name: &str| arm.values.iter().find(|(key, _)| key == name).map(|(_, value)| value.clone());
        assert_eq!(value("step"), Some(bench::number(bench::CHARGE_STEP)));
        assert_eq!(value("charge_from"), Some(bench::number(0.0)));
        assert_eq!(arm.ramped, "vz");
        assert!(arm.measures.iter().any(|name| name == "zd_q"));
    }
}
