use crate::common::{ArcKind, Edge, KitHeader, Level, Table};
use crate::simulate::bench::{self, Arm, Driver, Kind, Outcome, Pins, Point, RiseFall};
use crate::simulate::deck::Templates;
use crate::simulate::kinds::{capacitance, disable};

/// The driver is on and Z is swept slowly near the rail that it drives, from 0.8 vdd up to vdd
/// for the pull-up (rise) and from 0.2 vdd down to 0 for the pull-down.
pub fn arm(templates: &Templates, driver: &Driver, point: &Point) -> Arm {
    let mut values = Vec::new();
    let mut set = |key: &str, value: String| values.push((key.to_string(), value));
    let high = point.edge == Edge::Rise;
    let (from, to) = if high { (0.8, 1.0) } else { (0.2, 0.0) };
    let (sweep_from, sweep_to) = if high { (0.85, 0.95) } else { (0.15, 0.05) };
    set("input_level", bench::rail(driver.input_for(high)));
    set("enable_on", bench::rail(driver.enable_on()));
    set("z_from", bench::share(from));
    set("z_to", bench::share(to));
    set("sweep_threshold", bench::share((sweep_from + sweep_to) / 2.0));
    set("sweep_from", bench::share(sweep_from));
    set("sweep_to", bench::share(sweep_to));
    set("full", bench::number(point.transition));
    set("charge_from", bench::number(bench::START));
    set("charge_to", bench::number(bench::START + point.transition));
    set("stop", bench::number(bench::START + point.transition + 50e-12));
    set("step", bench::number(bench::MAX_STEP));
    Arm {
        template: templates.resistance,
        values,
        ramped: "vz",
        input_time: point.transition / 2.0,
        measures: capacitance::measures(),
    }
}

/// On-resistance of each sweep among the outcomes. The sweep covers the fifth of the supply next
/// to the rail, so its mean distance from the rail is half its swing.
pub fn resistance_pair(driver: &Driver, outcomes: &[Outcome]) -> Result<RiseFall, String> {
    let sweeps: Vec<&Outcome> = outcomes.iter().filter(|outcome| outcome.point.kind == Kind::Resistance).collect();
    let mut charges = Vec::new();
    for outcome in &sweeps {
        charges.push(capacitance::charge(outcome)?);
    }

    // a driver that stays off only charges Z's own capacitance, so both sweeps come out reversed
    let reversed = |outcome: &Outcome, q: f64| match outcome.point.edge {
        Edge::Rise => q <= 0.0,
        Edge::Fall => q >= 0.0,
    };
    let edges = |edge: Edge| sweeps.iter().any(|outcome| outcome.point.edge == edge);
    if edges(Edge::Rise) && edges(Edge::Fall) && sweeps.iter().zip(&charges).all(|(outcome, &q)| reversed(outcome, q)) {
        let level = match driver.enable_level {
            Level::High => "high",
            Level::Low => "low",
        };
        let drawn: Vec<String> = sweeps
            .iter()
            .zip(&charges)
            .map(|(outcome, q)| format!("{:.3e} C on the {} sweep", q, outcome.point.edge))
            .collect();
        let source = if driver.gate.is_some() {
            "the level at which the function lets the input move Y"
        } else {
            "the level that the spec gives as enable_level of the driver"
        };
        return Err(format!(
            "{} did not follow {} with {} {}, {} (the on-resistance sweeps drew {}, of the wrong sign)",
            driver.output(),
            driver.input,
            driver.enable,
            level,
            source,
            drawn.join(" and ")
        ));
    }

    let mut found = [None, None];
    for (outcome, &q) in sweeps.iter().zip(&charges) {
        if reversed(outcome, q) {
            return Err(format!(
                "{}: on-resistance sweep drew charge {} C of the wrong sign",
                outcome.point.label(),
                q
            ));
        }
        let ohms = 0.5 * capacitance::swing(outcome)? * outcome.point.transition / q.abs();
        found[usize::from(outcome.point.edge == Edge::Fall)] = Some(ohms);
    }
    match found {
        [Some(rise), Some(fall)] => Ok(RiseFall { rise, fall }),
        _ => Err("the on-resistance of both edges was not measured".to_string()),
    }
}

/// Pin capacitances and on-resistance from the outcomes of a pins job. The sweeps are checked
/// first, because a driver that never turns on also spoils every capacitance point.
pub fn pins(driver: &Driver, outcomes: &[Outcome]) -> Result<Pins, String> {
    let resistance = resistance_pair(driver, outcomes).map_err(|error| format!("{}: {}", driver.name, error))?;
    let [input, enable, z] = capacitance::capacitances(outcomes, driver.gate.is_some())?;
    Ok(Pins { input, enable, z, resistance })
}

/// On-resistance that sizes an arc point: the edge's own, or for a disable point the one that
/// holds Z before the edge, which with the pull makes the divider of the held level.
pub fn point_resistance(pins: &Pins, point: &Point) -> f64 {
    match point.kind {
        Kind::Arc(ArcKind::ThreeStateDisable) => pins.resistance.of(disable::holding(point.edge)),
        _ => pins.resistance.of(point.edge),
    }
}

/// Output resistance (ohm) implied by the transition table's first row, which only sizes the end time
/// and step of the run. An estimate that is too low keeps the step fine and still leaves 2 ns of settling.
pub fn sizing_resistance(table: &Table, edge: Edge, header: &KitHeader) -> Result<f64, String> {
    let last = table.index_2.len() - 1;
    let slope = (table.values[0][last] - table.values[0][last - 1]) / (table.index_2[last] - table.index_2[last - 1]);
    let span = match edge {
        Edge::Rise => {
            ((100.0 - header.slew_lower_threshold_pct_rise) / (100.0 - header.slew_upper_threshold_pct_rise)).ln()
        }
        Edge::Fall => (header.slew_upper_threshold_pct_fall / header.slew_lower_threshold_pct_fall).ln(),
    };
    let resistance = slope * header.slew_derate_from_library / span;
    if resistance.is_finite() && resistance > 0.0 {
        Ok(resistance)
    } else {
        Err(format!("{} transition does not grow with load, so the run cannot be sized", edge))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::common::sky130_header;
    use crate::simulate::bench::test_driver;

    /// An outcome with the charge given, full swings on the pins and the sweep's own swing on Z.
    fn outcome(point: Point, q: f64) -> Outcome {
        let (z0, z1) = match (point.kind, point.edge) {
            (Kind::Resistance, Edge::Rise) => (1.44, 1.8),
            (Kind::Resistance, Edge::Fall) => (0.36, 0.0),
            (_, Edge::Rise) => (0.0, 1.8),
            (_, Edge::Fall) => (1.8, 0.0),
        };
        let values = [("zd_q", q), ("rb_a0", 0.0), ("rb_a1", 1.8), ("rb_e0", 0.0), ("rb_e1", 1.8), ("rb_z0", z0)]
            .into_iter()
            .chain([("rb_z1", z1)])
            .map(|(name, value)| (name.to_string(), value))
            .collect();
        Outcome { point, values, failed: Vec::new() }
    }

    /// A pins job of a driver that works: every charge has the sign of its edge.
    fn working() -> Vec<Outcome> {
        bench::pins_points(&test_driver())
            .into_iter()
            .map(|point| {
                let q = match (point.kind, point.edge) {
                    (Kind::Resistance, Edge::Rise) => 2e-13,
                    (Kind::Resistance, Edge::Fall) => -1e-13,
                    (_, Edge::Rise) => -5.4e-15,
                    (_, Edge::Fall) => 5.4e-15,
                };
                outcome(point, q)
            })
            .collect()
    }

    fn with_charge(outcome: &Outcome, q: f64) -> Outcome {
        let mut changed = outcome.clone();
        changed.values.insert("zd_q".to_string(), q);
        changed
    }

    /// The same job where the enable never turns the driver on: the sweeps only charge Z, and
    /// the Z capacitance points, which expect the driver off, fight it.
    fn never_enabled() -> Vec<Outcome> {
        working()
            .into_iter()
            .map(|outcome| match (outcome.point.kind, outcome.point.edge) {
                (Kind::Resistance, Edge::Rise) => with_charge(&outcome, -1.1e-15),
                (Kind::Resistance, Edge::Fall) => with_charge(&outcome, 1.1e-15),
                (Kind::ZCapacitance { side: true }, Edge::Rise) => with_charge(&outcome, 3e-12),
                (Kind::ZCapacitance { side: true }, Edge::Fall) => with_charge(&outcome, -3e-12),
                _ => outcome,
            })
            .collect()
    }

    /// The pin figures of fixed outcomes, which belong to the derivation version as the derived values do.
    #[test]
    fn pin_figures_are_pinned_to_their_derivation_version() {
        assert_eq!(bench::DERIVATION, 1, "the pinned values below belong to derivation 1");
        let [up, down] = [bench::resistance_points()[0], bench::resistance_points()[1]];

        // 0.36 V of sweep over 10 ns: half the swing over the mean current
        let pair = resistance_pair(&test_driver(), &[outcome(up, 2e-13), outcome(down, -1e-13)]).unwrap();
        assert!((pair.rise - 9000.0).abs() < 1e-9 && (pair.fall - 18000.0).abs() < 1e-9, "{:?}", pair);
        let z = Point {
            kind: Kind::ZCapacitance { side: false },
            edge: Edge::Fall,
            transition: bench::CAPACITANCE_RAMP,
            load: 0.0,
            applied: 0.0,
            pull: 0.0,
        };
        assert!((capacitance::capacitance_of(&outcome(z, 5.4e-15)).unwrap() - 3e-15).abs() < 1e-27);
        assert!(capacitance::capacitance_of(&outcome(z, -5.4e-15)).unwrap_err().contains("wrong sign"));
    }

    #[test]
    fn pins_of_a_working_driver() {
        let pins = pins(&test_driver(), &working()).unwrap();
        assert!((pins.z.rise - 3e-15).abs() < 1e-27 && (pins.input.fall - 3e-15).abs() < 1e-27, "{:?}", pins);
        assert!((pins.resistance.rise - 9000.0).abs() < 1e-9, "{:?}", pins);
    }

    #[test]
    fn a_driver_that_never_turns_on_names_the_enable_level() {
        let error = pins(&test_driver(), &never_enabled()).unwrap_err();
        assert!(error.starts_with("cell: Z did not follow A with TE_B low"), "{}", error);
        assert!(error.contains("enable_level of the driver"), "{}", error);
        assert!(!error.contains("wrong sign for the edge"), "{}", error);
    }

    #[test]
    fn one_reversed_sweep_is_no_enable_fault() {
        for edge in [Edge::Rise, Edge::Fall] {
            let outcomes: Vec<Outcome> = working()
                .into_iter()
                .map(|outcome| match outcome.point.kind {
                    Kind::Resistance if outcome.point.edge == edge => with_charge(&outcome, -outcome.values["zd_q"]),
                    _ => outcome,
                })
                .collect();
            let error = pins(&test_driver(), &outcomes).unwrap_err();
            assert!(error.contains("on-resistance sweep drew charge") && !error.contains("enable_level"), "{}", error);
        }
    }

    #[test]
    fn a_missing_sweep_or_charge_fails() {
        let without_fall: Vec<Outcome> = working()
            .into_iter()
            .filter(|outcome| !(outcome.point.kind == Kind::Resistance && outcome.point.edge == Edge::Fall))
            .collect();
        assert!(pins(&test_driver(), &without_fall).unwrap_err().contains("both edges"));
        let mut garbled = working();
        for outcome in garbled.iter_mut().filter(|outcome| outcome.point.kind == Kind::Resistance) {
            outcome.values.remove("zd_q");
        }
        assert!(pins(&test_driver(), &garbled).unwrap_err().contains("no charge measured"));
    }

    #[test]
    fn a_disable_point_takes_the_on_resistance_that_holds_z() {
        let pins = pins(&test_driver(), &working()).unwrap();
        for (edge, holding) in [(Edge::Rise, Edge::Fall), (Edge::Fall, Edge::Rise)] {
            let point =
                |kind| Point { kind: Kind::Arc(kind), edge, transition: 1e-10, load: 5e-15, applied: 2e-15, pull: 1e5 };
            assert_eq!(point_resistance(&pins, &point(ArcKind::ThreeStateDisable)), pins.resistance.of(holding));
            assert_eq!(point_resistance(&pins, &point(ArcKind::ThreeStateEnable)), pins.resistance.of(edge));
        }
    }

    #[test]
    fn sizing_resistance_follows_the_transition_slope() {
        // 1.386 RC from 20 to 80 %: a slope of 1.386 ns/pF is 1 kohm
        let slope = (4.0f64).ln();
        let transition = Table {
            index_1: vec![1e-10, 2e-10],
            index_2: vec![1e-15, 2e-15],
            values: vec![vec![1e-11, 1e-11 + slope * 1e-12], vec![2e-11, 3e-11]],
        };
        assert!((sizing_resistance(&transition, Edge::Rise, &sky130_header()).unwrap() - 1e3).abs() < 1e-6);
        assert!((sizing_resistance(&transition, Edge::Fall, &sky130_header()).unwrap() - 1e3).abs() < 1e-6);
        let flat = Table { values: vec![vec![1e-11, 1e-11], vec![2e-11, 3e-11]], ..transition };
        assert!(sizing_resistance(&flat, Edge::Rise, &sky130_header()).is_err());
    }
}
