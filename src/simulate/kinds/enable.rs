use crate::simulate::bench::{self, Arm, Driver, Levels, Point};
use crate::simulate::deck::Templates;

/// The enable ramps to its active level with the input already at the level that Z goes to.
pub fn arm(templates: &Templates, driver: &Driver, levels: &Levels, point: &Point, resistance: f64) -> Arm {
    let (_, z_to_high) = bench::levels_of(point.edge);
    let edge = bench::enable_edge(driver);
    let (mut values, input_time) = bench::arc_values(driver, levels, point, resistance, edge);
    values.push(("input_level".to_string(), bench::rail(driver.input_for(z_to_high))));
    values.push(("enable_off".to_string(), bench::rail(!driver.enable_on())));
    Arm {
        template: templates.three_state_enable,
        values,
        ramped: "ven",
        input_time,
        measures: bench::MEASURES.iter().map(|name| name.to_string()).collect(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::common::{sky130_header, ArcKind, Edge};
    use crate::simulate::bench::Kind;
    use crate::simulate::deck::SHIPPED;

    #[test]
    fn the_input_waits_at_the_level_that_z_goes_to() {
        // the test driver inverts and is enabled by TE_B low
        let levels = Levels { vdd: 1.8, header: sky130_header(), change: 0.1 };
        for (edge, input) in [(Edge::Rise, "0"), (Edge::Fall, "'1.000000e0*vdd'")] {
            let point = Point {
                kind: Kind::Arc(ArcKind::ThreeStateEnable),
                edge,
                transition: 1e-10,
                load: 5e-15,
                applied: 2e-15,
                pull: 0.0,
            };
            let arm = arm(&SHIPPED, &bench::test_driver(), &levels, &point, 2000.0);
            let value = |name: &str| arm.values.iter().find(|(key, _)| key == name).map(|(_, value)| value.as_str());
            assert_eq!(value("input_level"), Some(input), "{edge}");
            assert_eq!((value("enable_on"), value("enable_off")), (Some("0"), Some("'1.000000e0*vdd'")));
            assert_eq!(arm.ramped, "ven");
        }
    }
}
