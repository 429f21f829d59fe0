use crate::common::{Edge, Table};
use crate::simulate::bench::{self, Arm, Driver, Levels, Outcome, Point};
use crate::simulate::deck::Templates;

/// Values that a disable point prints from its operating point, besides the bench's measures.
pub const HELD: [&str; 3] = ["zd_op", "zd_vdd", "zd_target"];

/// Largest distance of the held level from its rail, in percent of vdd.
pub const HOLD_PCT: f64 = 5.0;
/// Largest difference between the held level's distance from its rail and the divider's, as a share of the divider's.
pub const DIVIDER_SHARE: f64 = 0.25;
/// Largest move of Z between the operating point and the ramp start, as a share of vdd.
pub const SETTLE_SHARE: f64 = 1e-3;
/// Largest difference between a disable delay and its hand calculation, in percent.
pub const HAND_PCT: f64 = 10.0;

/// Edge of the on-resistance that holds Z before a disable edge: 0 to Z (rise) starts from the pull-down.
pub fn holding(edge: Edge) -> Edge {
    edge.opposite()
}

pub fn pull(resistance: f64, ratio: f64) -> f64 {
    ratio * resistance
}

/// End time of a disable point: ramp start, the whole ramp, 2 ns, and one time constant of the
/// pull on the load index. The change criterion is met after about a tenth of that constant.
pub fn stop(full: f64, pull: f64, load: f64) -> f64 {
    bench::START + full + 2e-9 + pull * load
}

/// Largest step: a tenth of the time that the pull takes to move Z by the change on the load index.
pub fn step(pull: f64, load: f64, change: f64) -> f64 {
    bench::on_ladder(pull * load * change / 10.0)
}

/// Rise is 0 to Z: the pull-down holds Z against a pull to vdd, and the reverse for fall.
pub fn arm(templates: &Templates, driver: &Driver, levels: &Levels, point: &Point) -> Result<Arm, String> {
    let mut values = Vec::new();
    let mut set = |key: &str, value: String| values.push((key.to_string(), value));
    let edge = bench::disable_edge(driver);
    let held_high = point.edge == Edge::Fall;
    let (ramp_from, _) = levels.slew_levels(edge);
    let ramp_to = levels.input_threshold(edge);
    let full = levels.full_swing(point.transition, edge);
    let input_time = (ramp_to - ramp_from).abs() * full;
    if !(point.pull > 0.0 && point.pull.is_finite()) {
        return Err(format!("{}: a disable point needs a pull, not {}", point.label(), point.pull));
    }
    set("pull", bench::number(point.pull));
    set("pull_to", bench::rail(!held_high));
    set("toward", if held_high { "-" } else { "+" }.to_string());
    set("change", bench::number(levels.change));
    set("input_threshold", bench::share(levels.input_threshold(edge)));
    set("ramp_from", bench::share(ramp_from));
    set("ramp_to", bench::share(ramp_to));
    set("held_at", bench::number(bench::START));
    set("input_level", bench::rail(driver.input_for(held_high)));
    set("enable_on", bench::rail(driver.enable_on()));
    set("enable_off", bench::rail(!driver.enable_on()));
    set("applied", bench::number(point.applied));
    set("load", bench::number(point.load));
    set("stop", bench::number(stop(full, point.pull, point.load)));
    set("step", bench::number(step(point.pull, point.load, levels.change)));
    set("full", bench::number(full));
    let measures = bench::MEASURES.iter().chain(&HELD).map(|name| name.to_string()).collect();
    Ok(Arm { template: templates.three_state_disable, values, ramped: "ven", input_time, measures })
}

/// Held level of a disable point and the level that the divider of on-resistance and pull gives.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Held {
    pub level: f64,
    pub divider: f64,
    pub vdd: f64,
    pub pull: f64,
    /// Z is held at vdd (1 to Z)
    pub high: bool,
}

impl Held {
    /// Distance of the held level from its rail (V).
    pub fn distance(&self) -> f64 {
        if self.high {
            self.vdd - self.level
        } else {
            self.level
        }
    }

    pub fn divider_distance(&self) -> f64 {
        if self.high {
            self.vdd - self.divider
        } else {
            self.divider
        }
    }

    fn figures(&self) -> String {
        format!(
            "held level {:.4} V ({:.2} % of vdd from its rail), divider level {:.4} V ({:.2} %)",
            self.level,
            100.0 * self.distance() / self.vdd,
            self.divider,
            100.0 * self.divider_distance() / self.vdd
        )
    }
}

/// Checks the held level of a disable point against its rail and the divider of `resistance`
/// (the holding on-resistance) and the pull, and that the transient started from it.
pub fn held(outcome: &Outcome, resistance: f64, change: f64) -> Result<Held, String> {
    let label = outcome.point.label();
    let value = |name: &str| {
        outcome
            .values
            .get(name)
            .copied()
            .filter(|value| value.is_finite())
            .ok_or_else(|| format!("{}: no {} measured", label, name))
    };
    let vdd = value("zd_vdd")?;
    let pull = value("@rz[resistance]")?;
    if !(vdd > 0.0 && pull > 0.0 && resistance > 0.0 && resistance.is_finite()) {
        return Err(format!(
            "{}: supply {} V, pull {} ohm and on-resistance {} ohm must be positive",
            label, vdd, pull, resistance
        ));
    }
    let high = outcome.point.edge == Edge::Fall;
    let divider = if high { vdd * pull / (pull + resistance) } else { vdd * resistance / (pull + resistance) };
    let held = Held { level: value("zd_hold")?, divider, vdd, pull, high };

    let distance = held.distance();
    if !(distance >= 0.0 && distance <= HOLD_PCT / 100.0 * vdd) {
        return Err(format!("{}: {}, outside {} % of vdd from the rail", label, held.figures(), HOLD_PCT));
    }
    if (distance - held.divider_distance()).abs() > DIVIDER_SHARE * held.divider_distance() {
        return Err(format!(
            "{}: {}, which differ by more than {} % of the divider's distance",
            label,
            held.figures(),
            100.0 * DIVIDER_SHARE
        ));
    }
    let operating = value("zd_op")?;
    if (held.level - operating).abs() > SETTLE_SHARE * vdd {
        return Err(format!(
            "{}: Z moved from {:.4} V at the operating point to {:.4} V before the edge",
            label, operating, held.level
        ));
    }
    let target = value("zd_target")?;
    let wanted = if high { operating - change * vdd } else { operating + change * vdd };
    if (target - wanted).abs() > 1e-4 * vdd {
        return Err(format!(
            "{}: the delay ends at {:.4} V, not {:.4} V ({} % of vdd from the held level)",
            label,
            target,
            wanted,
            100.0 * change
        ));
    }
    Ok(held)
}

/// A disable delay against the time the pull takes to move Z by the change, at the first
/// transition and the last load index. The enable-side delay is taken from the first load.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct HandCheck {
    pub transition: f64,
    pub load: f64,
    pub table: f64,
    pub predicted: f64,
    pub enable_side: f64,
}

impl HandCheck {
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.table - self.predicted) / self.predicted
    }

    pub fn passes(&self) -> bool {
        self.error_pct().abs() <= HAND_PCT
    }
}

/// `held` gives the supply and the pull and `resistance` the holding on-resistance; the load
/// index is the whole capacitance on Z once the driver is off.
pub fn hand_check(delay: &Table, held: &Held, resistance: f64, change: f64) -> Result<HandCheck, String> {
    delay.check()?;
    let start = held.vdd * held.pull / (held.pull + resistance);
    let moved = change * held.vdd;
    if moved >= start {
        return Err(format!("the change of {:.3} V never happens on a swing of {:.3} V", moved, start));
    }
    let per_farad = held.pull * (start / (start - moved)).ln();
    let last = delay.index_2.len() - 1;
    let enable_side = delay.values[0][0] - per_farad * delay.index_2[0];
    Ok(HandCheck {
        transition: delay.index_1[0],
        load: delay.index_2[last],
        table: delay.values[0][last],
        predicted: enable_side + per_farad * delay.index_2[last],
        enable_side,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::common::ArcKind;
    use crate::simulate::bench::Kind;
    use std::collections::BTreeMap;

    const VDD: f64 = 1.6;
    const RESISTANCE: f64 = 13e3;
    const PULL: f64 = 25.0 * RESISTANCE;

    /// A disable outcome whose Z sits `off` volts from its rail, with the criterion taken from it.
    fn outcome(edge: Edge, off: f64) -> Outcome {
        let high = edge == Edge::Fall;
        let level = if high { VDD - off } else { off };
        let target = if high { level - 0.1 * VDD } else { level + 0.1 * VDD };
        let values: BTreeMap<String, f64> = [
            ("zd_hold", level),
            ("zd_op", level),
            ("zd_vdd", VDD),
            ("zd_target", target),
            ("@rz[resistance]", PULL),
            ("zd_delay", 1e-9),
        ]
        .into_iter()
        .map(|(name, value)| (name.to_string(), value))
        .collect();
        let point = Point {
            kind: Kind::Arc(ArcKind::ThreeStateDisable),
            edge,
            transition: 0.1e-9,
            load: 10e-15,
            applied: 8.5e-15,
            pull: PULL,
        };
        Outcome { point, values, failed: Vec::new() }
    }

    fn divider_off() -> f64 {
        VDD * RESISTANCE / (RESISTANCE + PULL)
    }

    #[test]
    fn held_level_just_inside_and_past_five_percent_on_both_rails() {
        // an on-resistance 1.35 times the pull's own puts the divider 5.1 % off the rail, inside the band of both cases
        for edge in [Edge::Rise, Edge::Fall] {
            let resistance = RESISTANCE * 1.35;
            let inside = outcome(edge, 0.0499 * VDD);
            let past = outcome(edge, 0.0501 * VDD);
            assert!(held(&inside, resistance, 0.1).is_ok(), "{edge}: {:?}", held(&inside, resistance, 0.1));
            let error = held(&past, resistance, 0.1).unwrap_err();
            assert!(error.contains("outside 5 % of vdd from the rail") && error.contains("divider level"), "{error}");
        }
    }

    #[test]
    fn held_level_on_the_wrong_side_of_its_rail_fails() {
        for edge in [Edge::Rise, Edge::Fall] {
            assert!(held(&outcome(edge, -0.001), RESISTANCE, 0.1).unwrap_err().contains("outside 5 %"));
        }
    }

    #[test]
    fn held_level_must_follow_the_divider_within_a_quarter() {
        for edge in [Edge::Rise, Edge::Fall] {
            for (share, passes) in [(0.749, false), (0.751, true), (1.249, true), (1.251, false)] {
                let result = held(&outcome(edge, share * divider_off()), RESISTANCE, 0.1);
                assert_eq!(result.is_ok(), passes, "{edge} at {share} of the divider: {result:?}");
            }
        }
    }

    #[test]
    fn held_check_names_the_level_and_the_divider() {
        let held = held(&outcome(Edge::Fall, 0.9 * divider_off()), RESISTANCE, 0.1).unwrap();
        assert!((held.divider - (VDD - divider_off())).abs() < 1e-12);
        assert!((held.distance() - 0.9 * divider_off()).abs() < 1e-12);
        assert!(held.high);
    }

    #[test]
    fn transient_that_left_the_operating_point_fails() {
        let mut moved = outcome(Edge::Rise, divider_off());
        *moved.values.get_mut("zd_hold").unwrap() += 0.0011 * VDD;
        assert!(held(&moved, RESISTANCE, 0.1).unwrap_err().contains("moved"));
        let mut kept = outcome(Edge::Rise, divider_off());
        *kept.values.get_mut("zd_hold").unwrap() += 0.0009 * VDD;
        assert!(held(&kept, RESISTANCE, 0.1).is_ok());
    }

    #[test]
    fn criterion_of_another_change_or_sense_fails() {
        assert!(held(&outcome(Edge::Fall, divider_off()), RESISTANCE, 0.2).unwrap_err().contains("the delay ends at"));
        let mut swapped = outcome(Edge::Fall, divider_off());
        let level = swapped.values["zd_op"];
        swapped.values.insert("zd_target".to_string(), level + 0.1 * VDD);
        assert!(held(&swapped, RESISTANCE, 0.1).unwrap_err().contains("the delay ends at"));
    }

    #[test]
    fn missing_or_garbled_values_fail() {
        for name in ["zd_hold", "zd_op", "zd_vdd", "zd_target", "@rz[resistance]"] {
            let mut missing = outcome(Edge::Rise, divider_off());
            missing.values.remove(name);
            assert!(held(&missing, RESISTANCE, 0.1).unwrap_err().contains(name), "{name}");
            let mut garbled = outcome(Edge::Rise, divider_off());
            garbled.values.insert(name.to_string(), f64::NAN);
            assert!(held(&garbled, RESISTANCE, 0.1).is_err(), "{name}");
        }
        assert!(held(&outcome(Edge::Rise, divider_off()), 0.0, 0.1).is_err());
    }

    /// A delay table made by the formula itself: enable-side delay plus the pull's time on the load.
    fn made(pull: f64, resistance: f64, enable_side: f64) -> Table {
        let start = VDD * pull / (pull + resistance);
        let per_farad = pull * (start / (start - 0.1 * VDD)).ln();
        let index_1 = vec![0.01e-9, 0.1e-9, 1.5e-9];
        let index_2 = vec![2e-15, 10e-15, 80e-15];
        let values = index_1
            .iter()
            .enumerate()
            .map(|(row, _)| index_2.iter().map(|load| enable_side * (1.0 + row as f64) + per_farad * load).collect())
            .collect();
        Table { index_1, index_2, values }
    }

    fn fall_held(pull: f64) -> Held {
        Held { level: VDD - divider_off(), divider: VDD - divider_off(), vdd: VDD, pull, high: true }
    }

    #[test]
    fn hand_check_agrees_with_its_own_formula() {
        let check = hand_check(&made(PULL, RESISTANCE, 150e-12), &fall_held(PULL), RESISTANCE, 0.1).unwrap();
        assert!(check.error_pct().abs() < 1e-9, "{check:?}");
        assert!((check.enable_side - 150e-12).abs() < 1e-18);
        assert_eq!((check.transition, check.load), (0.01e-9, 80e-15));
    }

    #[test]
    fn hand_check_catches_a_doubled_pull_and_a_swapped_edge() {
        // the table made with twice the pull, or with the pull-down's pull (2.5 times smaller)
        for table in [made(2.0 * PULL, RESISTANCE, 150e-12), made(PULL / 2.5, RESISTANCE / 2.5, 150e-12)] {
            let check = hand_check(&table, &fall_held(PULL), RESISTANCE, 0.1).unwrap();
            assert!(!check.passes(), "{check:?}");
        }
    }

    #[test]
    fn hand_check_just_inside_and_past_ten_percent_both_ways() {
        let table = made(PULL, RESISTANCE, 150e-12);
        let check = hand_check(&table, &fall_held(PULL), RESISTANCE, 0.1).unwrap();
        for (scale, passes) in [(1.0999, true), (1.1001, false), (0.9001, true), (0.8999, false)] {
            let mut moved = table.clone();
            moved.values[0][2] = check.predicted * scale;
            let moved = hand_check(&moved, &fall_held(PULL), RESISTANCE, 0.1).unwrap();
            assert_eq!(moved.passes(), passes, "{scale}: {moved:?}");
        }
    }

    #[test]
    fn hand_check_refuses_a_change_beyond_the_swing_and_a_garbled_table() {
        assert!(hand_check(&made(PULL, RESISTANCE, 150e-12), &fall_held(PULL), RESISTANCE, 0.97).is_err());
        let mut garbled = made(PULL, RESISTANCE, 150e-12);
        garbled.values[1].pop();
        assert!(hand_check(&garbled, &fall_held(PULL), RESISTANCE, 0.1).is_err());
        assert!(hand_check(&Table::scalar(0.0), &fall_held(PULL), RESISTANCE, 0.1).is_err());
    }

    #[test]
    fn step_and_stop_follow_the_pull() {
        // 330 kohm on 10 fF: 3.3 ns, a tenth of its tenth is 33 ps, so 20 ps; on 2 fF 6.6 ps gives 5 ps
        assert_eq!(step(330e3, 10e-15, 0.1), 20e-12);
        assert_eq!(step(330e3, 2e-15, 0.1), 5e-12);
        // below the ladder the smallest step stands
        assert_eq!(step(13e3, 5e-15, 0.02), 0.5e-12);
        assert!((stop(0.5e-9, 330e3, 10e-15) - (bench::START + 0.5e-9 + 2e-9 + 3.3e-9)).abs() < 1e-18);
        assert_eq!(holding(Edge::Rise), Edge::Fall);
        assert_eq!(pull(13e3, 25.0), 325e3);
    }
}
