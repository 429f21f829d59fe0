use crate::simulate::bench::{self, Arm, Driver, Levels, Point};
use crate::simulate::deck::Templates;

/// The input ramps and Z follows it with the driver enabled.
pub fn arm(templates: &Templates, driver: &Driver, levels: &Levels, point: &Point, resistance: f64) -> Arm {
    let (z_from_high, z_to_high) = bench::levels_of(point.edge);
    let edge = bench::input_edge(driver, point.edge);
    let (mut values, input_time) = bench::arc_values(driver, levels, point, resistance, edge);
    values.push(("input_from".to_string(), bench::rail(driver.input_for(z_from_high))));
    values.push(("input_to".to_string(), bench::rail(driver.input_for(z_to_high))));
    Arm {
        template: templates.combinational,
        values,
        ramped: "va",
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
    fn the_input_ramps_against_the_inversion() {
        let levels = Levels { vdd: 1.8, header: sky130_header(), change: 0.1 };
        for (edge, from, to) in [(Edge::Rise, "'1.000000e0*vdd'", "0"), (Edge::Fall, "0", "'1.000000e0*vdd'")] {
            let point = Point {
                kind: Kind::Arc(ArcKind::Combinational),
                edge,
                transition: 1e-10,
                load: 5e-15,
                applied: 2e-15,
                pull: 0.0,
            };
            let arm = arm(&SHIPPED, &bench::test_driver(), &levels, &point, 2000.0);
            let value = |name: &str| arm.values.iter().find(|(key, _)| key == name).map(|(_, value)| value.as_str());
            assert_eq!((value("input_from"), value("input_to")), (Some(from), Some(to)), "{edge}");
            assert_eq!(arm.ramped, "va");
            assert!(!arm.measures.iter().any(|name| name == "zd_q"));
        }
    }
}
