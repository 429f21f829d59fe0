use crate::common::{Edge, Table};
use crate::simulate::bench;
use crate::simulate::job::Outcome;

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
        outcome.values.get(name).copied().filter(|value| value.is_finite()).ok_or_else(|| format!("{}: no {} measured", label, name))
    };
    let vdd = value("zd_vdd")?;
    let pull = value("@rz[resistance]")?;
    if !(vdd > 0.0 && pull > 0.0 && resistance > 0.0 && resistance.is_finite()) {
        return Err(format!("{}: supply {} V, pull {} ohm and on-resistance {} ohm must be positive", label, vdd, pull, resistance));
    }
    let high = outcome.point.edge == Edge::Fall;
    let divider = if high { vdd * pull / (pull + resistance) } else { vdd * resistance / (pull + resistance) };
    let held = Held { level: value("zd_hold")?, divider, vdd, pull, high };

    let distance = held.distance();
    if !(distance >= 0.0 && distance <= HOLD_PCT / 100.0 * vdd) {
        return Err(format!("{}: {}, outside {} % of vdd from the rail", label, held.figures(), HOLD_PCT));
    }
    if (distance - held.divider_distance()).abs() > DIVIDER_SHARE * held.divider_distance() {
        return Err(format!("{}: {}, which differ by more than {} % of the divider's distance", label, held.figures(), 100.0 * DIVIDER_SHARE));
    }
    let operating = value("zd_op")?;
    if (held.level - operating).abs() > SETTLE_SHARE * vdd {
        return Err(format!("{}: Z moved from {:.4} V at the operating point to {:.4} V before the edge", label, operating, held.level));
    }
    let target = value("zd_target")?;
    let wanted = if high { operating - change * vdd } else { operating + change * vdd };
    if (target - wanted).abs() > 1e-4 * vdd {
        return Err(format!("{}: the delay ends at {:.4} V, not {:.4} V ({} % of vdd from the held level)", label, target, wanted, 100.0 * change));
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
