use std::collections::BTreeMap;

use crate::common::{ArcKind, Edge};
use crate::simulate::bench::{self, Driver, Kind, Levels, Pins, Point};
use crate::simulate::deck;
use crate::simulate::kinds::{capacitance, combinational, disable, enable, resistance};
use crate::simulate::measure::Expected;

/// Largest time step of a point, a derived value like its applied load: arcs follow their
/// expected output edge, the on-resistance sweeps and the charge points take fixed steps.
pub fn step_of(point: &Point, resistance: f64, levels: &Levels) -> f64 {
    match point.kind {
        Kind::Arc(ArcKind::ThreeStateDisable) => disable::step(point.pull, point.load, levels.change),
        Kind::Arc(_) => bench::step_for(resistance, point.load),
        Kind::Resistance => bench::MAX_STEP,
        Kind::PinCapacitance { .. } | Kind::ZCapacitance { .. } => bench::CHARGE_STEP,
    }
}

/// An arc point at one index point with its derived values: the applied load from Z's own
/// capacitance and, for a disable point, the pull from the on-resistance that holds Z.
pub fn arc_point(
    pins: &Pins,
    kind: ArcKind,
    edge: Edge,
    transition: f64,
    index: f64,
    pull_ratio: f64,
) -> Result<Point, String> {
    let applied = bench::applied_load(pins, edge, index)?;
    let pull = if kind == ArcKind::ThreeStateDisable {
        disable::pull(pins.resistance.of(disable::holding(edge)), pull_ratio)
    } else {
        0.0
    };
    Ok(Point { kind: Kind::Arc(kind), edge, transition, load: index, applied, pull })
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
    let arm = match point.kind {
        Kind::Arc(ArcKind::Combinational) => combinational::arm(templates, driver, levels, point, resistance),
        Kind::Arc(ArcKind::ThreeStateEnable) => enable::arm(templates, driver, levels, point, resistance),
        Kind::Arc(ArcKind::ThreeStateDisable) => disable::arm(templates, driver, levels, point)?,
        Kind::PinCapacitance { pin, side } => capacitance::pin_arm(templates, driver, levels, point, pin, side),
        Kind::ZCapacitance { side } => capacitance::z_arm(templates, driver, levels, point, side),
        Kind::Resistance => resistance::arm(templates, driver, point),
    };
    let template = arm.template;
    let ramped = arm.ramped;
    let mut values: BTreeMap<String, String> = arm.values.into_iter().collect();
    values.insert("point".to_string(), index.to_string());
    values.insert("edge".to_string(), point.edge.name().to_string());
    values.insert("tr".to_string(), bench::number(point.transition));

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
                    format!("'{}*{{rhold}}'", bench::number(point.pull / resistance))
                } else {
                    format!("{{{}}}", name)
                };
            }
        }
    }
    let fragment = deck::render(template, &values)?;
    let echo = echo_pairs(&fragment)?;
    Ok(Rendered {
        fragment,
        expected: Expected { point: index, echo, measures: arm.measures, readback },
        input_time: arm.input_time,
    })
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::common::sky130_header;
    use crate::simulate::bench::{test_driver, Pin, CAPACITANCE_RAMP};

    /// The derived values of fixed points. A change here changes the decks that every arc point
    /// simulates while its deck field stays the same, so DERIVATION must change with it.
    #[test]
    fn derived_values_are_pinned_to_their_derivation_version() {
        assert_eq!(bench::DERIVATION, 1, "the pinned values below belong to derivation 1");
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
