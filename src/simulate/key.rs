use crate::common::{sha256, Corner};
use crate::simulate::bench::{self, Driver, Kind, Levels, Point};
use crate::simulate::deck::Templates;
use crate::simulate::render;

/// Key fields in the order they are hashed.
pub const FIELDS: [&str; 5] = ["deck", "corner", "options", "models", "ngspice"];

/// The fields that every point of one command shares: options, model library and ngspice, with
/// their digests taken once.
#[derive(Debug, Clone, PartialEq)]
pub struct Shared {
    pub options: String,
    pub models: String,
    pub ngspice: String,
    digests: [String; 3],
}

impl Shared {
    pub fn new(options: String, models: String, ngspice: String) -> Shared {
        let digests = [sha256(options.as_bytes()), sha256(models.as_bytes()), sha256(ngspice.as_bytes())];
        Shared { options, models, ngspice, digests }
    }
}

/// Key of one point, with the digest of each field in the order of `FIELDS`.
#[derive(Debug, Clone, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Key {
    pub key: String,
    pub fields: [String; 5],
    /// digest of the deck text before the derived values are filled in: the bench and point
    /// templates and the netlist, which a drift report compares apart from the derived values
    pub template: String,
}

pub fn corner_text(corner: &Corner) -> String {
    format!("section={} temp={} vdd={}", corner.process, corner.temp, corner.vdd)
}

/// Deck text of one point: the bench around its fragment, rendered at index 0 so that a point
/// keys alike wherever it stands in a job, and the cell's netlist.
pub fn deck_text(
    templates: &Templates,
    driver: &Driver,
    levels: &Levels,
    point: &Point,
    resistance: f64,
) -> Result<String, String> {
    let rendered = render::render_with(templates, driver, levels, point, 0, resistance)?;
    let deck = render::deck_with(templates, driver, &[rendered.fragment])?;
    Ok(format!("{}\n{}", deck, driver.subcircuit.text))
}

/// SHA-256 over the named fields, each written as its name and the SHA-256 of its text.
pub fn key_of(texts: [&str; 5]) -> Key {
    key_of_digests(texts.map(|text| sha256(text.as_bytes())))
}

fn key_of_digests(fields: [String; 5]) -> Key {
    let lines: String = FIELDS.iter().zip(&fields).map(|(name, digest)| format!("{} {}\n", name, digest)).collect();
    Key { key: sha256(lines.as_bytes()), fields, template: String::new() }
}

/// Digest of the decks of a cell's pins job, from which every derived value of its arc points follows.
pub fn pins_digest(templates: &Templates, driver: &Driver, levels: &Levels) -> Result<String, String> {
    let mut text = String::new();
    for point in bench::pins_points(driver) {
        text.push_str(&deck_text(templates, driver, levels, &point, 0.0)?);
    }
    Ok(sha256(text.as_bytes()))
}

/// Deck text of one point before its derived values are filled in, and the cell's netlist: the
/// deck field that a drift report compares. An arc point adds the digest of its pins decks and
/// the version of the derivation rules, because its derived values follow from both.
pub fn template_text(
    templates: &Templates,
    driver: &Driver,
    levels: &Levels,
    point: &Point,
    resistance: f64,
    pins: &str,
) -> Result<String, String> {
    let fragment = render::symbolic(templates, driver, levels, point, resistance)?;
    let deck = render::deck_with(templates, driver, &[fragment])?;
    let basis = match point.kind {
        Kind::Arc(_) => format!("* derivation {} pins {}\n", bench::DERIVATION, pins),
        _ => String::new(),
    };
    Ok(format!("{}\n{}{}", deck, driver.subcircuit.text, basis))
}

/// Key of one point; `pins` is the `pins_digest` of its cell, taken once for a job.
pub fn point_key(
    shared: &Shared,
    templates: &Templates,
    driver: &Driver,
    levels: &Levels,
    corner: &Corner,
    point: &Point,
    resistance: f64,
    pins: &str,
) -> Result<Key, String> {
    let deck = deck_text(templates, driver, levels, point, resistance)?;
    let corner = corner_text(corner);
    let template = sha256(template_text(templates, driver, levels, point, resistance, pins)?.as_bytes());
    let [options, models, ngspice] = shared.digests.clone();
    let fields = [sha256(deck.as_bytes()), sha256(corner.as_bytes()), options, models, ngspice];
    Ok(Key { template, ..key_of_digests(fields) })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::common::{sky130_header, ArcKind, Edge};
    use crate::simulate::deck::SHIPPED;

    fn driver() -> Driver {
        bench::test_driver()
    }

    fn corner(name: &str, process: &str, temp: f64, vdd: f64) -> Corner {
        Corner { name: name.to_string(), process: process.to_string(), temp, vdd }
    }

    fn shared() -> Shared {
        Shared::new(
            ".option reltol=1e-3\n.option autostop".to_string(),
            "sky130.lib.spice 00\n".to_string(),
            "ngspice-45".to_string(),
        )
    }

    fn arc() -> Point {
        Point {
            kind: Kind::Arc(ArcKind::ThreeStateEnable),
            edge: Edge::Rise,
            transition: 0.1e-9,
            load: 5e-15,
            applied: 3e-15,
            pull: 0.0,
        }
    }

    #[test]
    fn deck_text_holds_no_number_of_the_corner() {
        let tt = corner("tt_025C_1v80", "tt", 25.0, 1.8);
        let ss = corner("ss_100C_1v60", "ss", 100.0, 1.6);
        let levels = |corner: &Corner| Levels::new(corner, &sky130_header());
        let disable = Point { kind: Kind::Arc(ArcKind::ThreeStateDisable), pull: 50e3, ..arc() };
        for point in [
            arc(),
            disable,
            Point {
                kind: Kind::Resistance,
                edge: Edge::Fall,
                transition: bench::RESISTANCE_SWEEP,
                load: 0.0,
                applied: 0.0,
                pull: 0.0,
            },
        ] {
            let at_tt = deck_text(&SHIPPED, &driver(), &levels(&tt), &point, 2000.0).unwrap();
            let at_ss = deck_text(&SHIPPED, &driver(), &levels(&ss), &point, 2000.0).unwrap();
            assert_eq!(at_tt, at_ss);
            assert!(
                !at_tt.contains("=1.800000e0") && !at_tt.contains("=9.000000e-1") && !at_tt.contains("tt_025C"),
                "{}",
                at_tt
            );
            assert!(at_tt.contains("*vdd'"), "{}", at_tt);
        }
    }

    #[test]
    fn points_that_differ_only_in_corner_get_different_keys() {
        let tt = corner("tt_025C_1v80", "tt", 25.0, 1.8);
        let cases = [
            corner("ss_100C_1v60", "ss", 25.0, 1.8),
            corner("tt_100C_1v80", "tt", 100.0, 1.8),
            corner("tt_025C_1v60", "tt", 25.0, 1.6),
        ];
        let key = |corner: &Corner| {
            point_key(
                &shared(),
                &SHIPPED,
                &driver(),
                &Levels::new(corner, &sky130_header()),
                corner,
                &arc(),
                2000.0,
                "pins",
            )
            .unwrap()
        };
        let base = key(&tt);
        for other in &cases {
            let changed = key(other);
            assert_ne!(base.key, changed.key, "{}", other.name);
            assert_eq!(base.fields[0], changed.fields[0]);
            assert_ne!(base.fields[1], changed.fields[1]);
            assert_eq!(base.fields[2..], changed.fields[2..]);
        }
    }

    #[test]
    fn each_field_alone_changes_the_key() {
        let base = key_of(["deck", "corner", "options", "models", "ngspice"]);
        for field in 0..5 {
            let mut texts = ["deck", "corner", "options", "models", "ngspice"];
            texts[field] = "changed";
            let changed = key_of(texts);
            assert_ne!(base.key, changed.key);
            for other in 0..5 {
                assert_eq!(base.fields[other] == changed.fields[other], other != field, "field {} of {}", other, field);
            }
        }
    }

    #[test]
    fn a_template_edit_changes_the_keys_of_its_own_points_only() {
        let tt = corner("tt_025C_1v80", "tt", 25.0, 1.8);
        let levels = Levels::new(&tt, &sky130_header());
        let enable = arc();
        let combinational = Point { kind: Kind::Arc(ArcKind::Combinational), ..arc() };
        let edited_enable = format!("{}* edited\n", SHIPPED.three_state_enable);
        let edited_bench = SHIPPED.bench.replace(".ic v(z)", "* edited\n.ic v(z)");
        let variants = [
            Templates { three_state_enable: Box::leak(edited_enable.into_boxed_str()), ..SHIPPED },
            Templates { bench: Box::leak(edited_bench.into_boxed_str()), ..SHIPPED },
        ];
        let text =
            |templates: &Templates, point: &Point| deck_text(templates, &driver(), &levels, point, 2000.0).unwrap();
        assert_ne!(text(&SHIPPED, &enable), text(&variants[0], &enable));
        assert_eq!(text(&SHIPPED, &combinational), text(&variants[0], &combinational));
        assert_ne!(text(&SHIPPED, &enable), text(&variants[1], &enable));
        assert_ne!(text(&SHIPPED, &combinational), text(&variants[1], &combinational));
    }

    #[test]
    fn a_point_key_hashes_the_texts_of_its_fields() {
        let tt = corner("tt_025C_1v80", "tt", 25.0, 1.8);
        let levels = Levels::new(&tt, &sky130_header());
        let deck = deck_text(&SHIPPED, &driver(), &levels, &arc(), 2000.0).unwrap();
        let shared = shared();
        let by_text = key_of([&deck, &corner_text(&tt), &shared.options, &shared.models, &shared.ngspice]);
        let point = point_key(&shared, &SHIPPED, &driver(), &levels, &tt, &arc(), 2000.0, "pins").unwrap();
        assert_eq!((point.key, point.fields), (by_text.key, by_text.fields));
    }

    #[test]
    fn text_cannot_move_between_fields() {
        // each field is hashed on its own, which keeps "ab" + "c" apart from "a" + "bc"
        assert_ne!(key_of(["ab", "c", "", "", ""]).key, key_of(["a", "bc", "", "", ""]).key);
        assert_ne!(key_of(["a\ncorner 1\nb", "", "", "", ""]).key, key_of(["a", "b", "", "", ""]).key);
    }

    #[test]
    fn the_job_index_does_not_enter_the_key() {
        let tt = corner("tt_025C_1v80", "tt", 25.0, 1.8);
        let levels = Levels::new(&tt, &sky130_header());
        let first = point_key(&shared(), &SHIPPED, &driver(), &levels, &tt, &arc(), 2000.0, "pins").unwrap();
        let again = point_key(&shared(), &SHIPPED, &driver(), &levels, &tt, &arc(), 2000.0, "pins").unwrap();
        assert_eq!(first, again);
        let other = Point { load: 6e-15, ..arc() };
        assert_ne!(
            first.key,
            point_key(&shared(), &SHIPPED, &driver(), &levels, &tt, &other, 2000.0, "pins").unwrap().key
        );
    }

    #[test]
    fn derived_values_leave_the_template_and_spec_values_enter_it() {
        let tt = corner("tt_025C_1v80", "tt", 25.0, 1.8);
        let levels = Levels::new(&tt, &sky130_header());
        let disable = Point { kind: Kind::Arc(ArcKind::ThreeStateDisable), pull: 50e3, ..arc() };
        let key = |levels: &Levels, point: &Point, resistance: f64| {
            point_key(&shared(), &SHIPPED, &driver(), levels, &tt, point, resistance, "pins").unwrap()
        };
        let base = key(&levels, &disable, 2000.0);

        // a stiffer or weaker driver moves the pull, step, stop time and applied load, never the template
        let moved = [
            key(&levels, &Point { pull: 60e3, applied: 2.5e-15, ..disable }, 2400.0),
            key(&levels, &Point { applied: 2.5e-15, ..arc() }, 2400.0),
        ];
        assert_ne!(base.fields[0], moved[0].fields[0]);
        assert_eq!(base.template, moved[0].template);
        assert_eq!(key(&levels, &arc(), 2000.0).template, moved[1].template);
        assert_ne!(key(&levels, &arc(), 2000.0).fields[0], moved[1].fields[0]);

        // the spec's pull ratio and change criterion are deck text
        let ratio = key(&levels, &Point { pull: 60e3, ..disable }, 2000.0);
        let changed = key(&Levels { change: 0.05, ..levels.clone() }, &disable, 2000.0);
        for other in [&ratio, &changed] {
            assert_ne!(base.key, other.key);
            assert_ne!(base.fields[0], other.fields[0]);
            assert_eq!(base.fields[1..], other.fields[1..]);
            assert_ne!(base.template, other.template);
        }
        assert_ne!(base.template, key(&levels, &arc(), 2000.0).template);
        assert!(point_key(
            &shared(),
            &SHIPPED,
            &driver(),
            &levels,
            &tt,
            &Point { pull: 0.0, ..disable },
            2000.0,
            "pins"
        )
        .is_err());
        assert!(point_key(&shared(), &SHIPPED, &driver(), &levels, &tt, &disable, 0.0, "pins").is_err());
    }

    #[test]
    fn the_template_holds_no_derived_number() {
        let tt = corner("tt_025C_1v80", "tt", 25.0, 1.8);
        let levels = Levels::new(&tt, &sky130_header());
        let disable = Point { kind: Kind::Arc(ArcKind::ThreeStateDisable), pull: 50e3, applied: 1.2345e-15, ..arc() };
        let text = template_text(&SHIPPED, &driver(), &levels, &disable, 2000.0, "pins").unwrap();
        for symbol in ["cl={applied}", "rz='2.500000e1*{rhold}'", "tran {step} {stop} 0 {step}"] {
            assert!(text.contains(symbol), "{} in {}", symbol, text);
        }
        assert!(!text.contains("1.234500e-15") && !text.contains("5.000000e4"), "{}", text);
    }

    // digests of the rendered decks and templates at the start of the house order; a change here
    // changes a cache key or a record's template
    fn golden_cases() -> Vec<(String, String)> {
        let tt = corner("tt_025C_1v80", "tt", 25.0, 1.8);
        let mut uneven = sky130_header();
        uneven.input_threshold_pct_rise = 40.0;
        uneven.output_threshold_pct_fall = 60.0;
        uneven.slew_lower_threshold_pct_rise = 10.0;
        uneven.slew_upper_threshold_pct_fall = 70.0;
        let mut points = Vec::new();
        for kind in [ArcKind::Combinational, ArcKind::ThreeStateEnable, ArcKind::ThreeStateDisable] {
            for edge in [Edge::Rise, Edge::Fall] {
                let pull = if kind == ArcKind::ThreeStateDisable { 50e3 } else { 0.0 };
                points.push(Point { kind: Kind::Arc(kind), edge, pull, ..arc() });
            }
        }
        points.extend(bench::pins_points(&driver()));

        let mut cases = Vec::new();
        for (name, header) in [("even", sky130_header()), ("uneven", uneven)] {
            let levels = Levels::new(&tt, &header);
            let pins = pins_digest(&SHIPPED, &driver(), &levels).unwrap();
            cases.push((format!("{name} pins"), pins.clone()));
            for point in &points {
                let deck = deck_text(&SHIPPED, &driver(), &levels, point, 2000.0).unwrap();
                let template = template_text(&SHIPPED, &driver(), &levels, point, 2000.0, &pins).unwrap();
                let label = format!("{name} {:?} {:?}", point.kind, point.edge);
                cases.push((format!("{label} deck"), sha256(deck.as_bytes())[..16].to_string()));
                cases.push((format!("{label} template"), sha256(template.as_bytes())[..16].to_string()));
            }
        }
        cases.push(("derivation".to_string(), bench::DERIVATION.to_string()));
        cases
    }

    #[test]
    fn rendered_decks_match_their_golden_digests() {
        let found: Vec<String> =
            golden_cases().into_iter().map(|(label, digest)| format!("{label}: {digest}")).collect();
        let golden: Vec<&str> = GOLDEN.lines().map(str::trim).filter(|line| !line.is_empty()).collect();
        assert_eq!(found, golden, "\n{}", found.join("\n"));
    }

    const GOLDEN: &str = "
        even pins: 5869446dcbfbcc688081ca2e3339f0f769f346f1f67c96dda8bab1206a93fe8b
        even Arc(Combinational) Rise deck: 2e23ebb4ac459fea
        even Arc(Combinational) Rise template: 5be0a85517ce6cb3
        even Arc(Combinational) Fall deck: fdfc59cbf30cc748
        even Arc(Combinational) Fall template: 2229aa1ed7648fd6
        even Arc(ThreeStateEnable) Rise deck: f1522ff40ee5cf03
        even Arc(ThreeStateEnable) Rise template: 88eb09a021dd6ea6
        even Arc(ThreeStateEnable) Fall deck: 08a61fe3260a1eb5
        even Arc(ThreeStateEnable) Fall template: b82c2566945ca8ba
        even Arc(ThreeStateDisable) Rise deck: d929ff0ea771044b
        even Arc(ThreeStateDisable) Rise template: 82ea035e560b4cb4
        even Arc(ThreeStateDisable) Fall deck: 79a7ad5b67c1cecb
        even Arc(ThreeStateDisable) Fall template: 919abf4e6d96f07c
        even PinCapacitance { pin: Input, side: false } Rise deck: f314192c807a9a8c
        even PinCapacitance { pin: Input, side: false } Rise template: f314192c807a9a8c
        even PinCapacitance { pin: Input, side: false } Fall deck: 323b8939dde40a88
        even PinCapacitance { pin: Input, side: false } Fall template: 323b8939dde40a88
        even PinCapacitance { pin: Input, side: true } Rise deck: a97b577329e1fe5e
        even PinCapacitance { pin: Input, side: true } Rise template: a97b577329e1fe5e
        even PinCapacitance { pin: Input, side: true } Fall deck: ff1ebc600089eec5
        even PinCapacitance { pin: Input, side: true } Fall template: ff1ebc600089eec5
        even PinCapacitance { pin: Enable, side: false } Rise deck: 940a7260da403029
        even PinCapacitance { pin: Enable, side: false } Rise template: 940a7260da403029
        even PinCapacitance { pin: Enable, side: false } Fall deck: 1780e3cd6d26e738
        even PinCapacitance { pin: Enable, side: false } Fall template: 1780e3cd6d26e738
        even PinCapacitance { pin: Enable, side: true } Rise deck: 2d673b805c350041
        even PinCapacitance { pin: Enable, side: true } Rise template: 2d673b805c350041
        even PinCapacitance { pin: Enable, side: true } Fall deck: 051c9e623a9aaefe
        even PinCapacitance { pin: Enable, side: true } Fall template: 051c9e623a9aaefe
        even ZCapacitance { side: false } Rise deck: f51de64f019a9748
        even ZCapacitance { side: false } Rise template: f51de64f019a9748
        even ZCapacitance { side: false } Fall deck: 8ec80bf6eb69bccb
        even ZCapacitance { side: false } Fall template: 8ec80bf6eb69bccb
        even ZCapacitance { side: true } Rise deck: 4aabf19d2cff810a
        even ZCapacitance { side: true } Rise template: 4aabf19d2cff810a
        even ZCapacitance { side: true } Fall deck: 50f985273b176539
        even ZCapacitance { side: true } Fall template: 50f985273b176539
        even Resistance Rise deck: e5814f0e2526f8c8
        even Resistance Rise template: e5814f0e2526f8c8
        even Resistance Fall deck: 05473f645fe39f85
        even Resistance Fall template: 05473f645fe39f85
        uneven pins: 9cba99dd4ab431a38773d4c4e66e02134a75e1fc5f187fb1da58b3f2146809fb
        uneven Arc(Combinational) Rise deck: 80722241c916d098
        uneven Arc(Combinational) Rise template: 69bf3b03bb87a244
        uneven Arc(Combinational) Fall deck: 1f3ec2a2128fc49e
        uneven Arc(Combinational) Fall template: f6cc46c06ad58318
        uneven Arc(ThreeStateEnable) Rise deck: 25a1b5dc17ec34f4
        uneven Arc(ThreeStateEnable) Rise template: 76d6458c807c5f03
        uneven Arc(ThreeStateEnable) Fall deck: ed68effd497aa0f7
        uneven Arc(ThreeStateEnable) Fall template: 8ee7702b9b382206
        uneven Arc(ThreeStateDisable) Rise deck: c4bc0546e0e5cd6f
        uneven Arc(ThreeStateDisable) Rise template: 1073de5da66be12f
        uneven Arc(ThreeStateDisable) Fall deck: d3840b47c8f81072
        uneven Arc(ThreeStateDisable) Fall template: b2a350ea4e2acdcf
        uneven PinCapacitance { pin: Input, side: false } Rise deck: 6483a70156a319e4
        uneven PinCapacitance { pin: Input, side: false } Rise template: 6483a70156a319e4
        uneven PinCapacitance { pin: Input, side: false } Fall deck: 6851b528b710d472
        uneven PinCapacitance { pin: Input, side: false } Fall template: 6851b528b710d472
        uneven PinCapacitance { pin: Input, side: true } Rise deck: e0a11ed68f3c85e0
        uneven PinCapacitance { pin: Input, side: true } Rise template: e0a11ed68f3c85e0
        uneven PinCapacitance { pin: Input, side: true } Fall deck: 275823f4c23eb9a9
        uneven PinCapacitance { pin: Input, side: true } Fall template: 275823f4c23eb9a9
        uneven PinCapacitance { pin: Enable, side: false } Rise deck: c4acca4c70651108
        uneven PinCapacitance { pin: Enable, side: false } Rise template: c4acca4c70651108
        uneven PinCapacitance { pin: Enable, side: false } Fall deck: 49fc79f1bcd48da6
        uneven PinCapacitance { pin: Enable, side: false } Fall template: 49fc79f1bcd48da6
        uneven PinCapacitance { pin: Enable, side: true } Rise deck: bcfe7d28aba9c857
        uneven PinCapacitance { pin: Enable, side: true } Rise template: bcfe7d28aba9c857
        uneven PinCapacitance { pin: Enable, side: true } Fall deck: de135c91cabeeb1c
        uneven PinCapacitance { pin: Enable, side: true } Fall template: de135c91cabeeb1c
        uneven ZCapacitance { side: false } Rise deck: 2486ffe186054dab
        uneven ZCapacitance { side: false } Rise template: 2486ffe186054dab
        uneven ZCapacitance { side: false } Fall deck: a4c6403ed4f62d74
        uneven ZCapacitance { side: false } Fall template: a4c6403ed4f62d74
        uneven ZCapacitance { side: true } Rise deck: ff3ba5747ad41974
        uneven ZCapacitance { side: true } Rise template: ff3ba5747ad41974
        uneven ZCapacitance { side: true } Fall deck: 41dfc82dc9efff67
        uneven ZCapacitance { side: true } Fall template: 41dfc82dc9efff67
        uneven Resistance Rise deck: e5814f0e2526f8c8
        uneven Resistance Rise template: e5814f0e2526f8c8
        uneven Resistance Fall deck: 05473f645fe39f85
        uneven Resistance Fall template: 05473f645fe39f85
        derivation: 1
    ";

    // an own driver as the spec makes it, whose keys the gates must leave as they were
    fn own_driver() -> Driver {
        let netlist = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/zd_einvp_4.spice");
        Driver {
            name: "zd_einvp_4".to_string(),
            input: "A".to_string(),
            enable: "TE".to_string(),
            enable_level: crate::common::Level::High,
            inverting: true,
            subcircuit: crate::netlist::read_subcircuit(&netlist, "zd_einvp_4").unwrap(),
            gate: None,
        }
    }

    #[test]
    fn an_own_driver_keys_as_it_did_before_the_gates() {
        let tt = corner("tt_025C_1v80", "tt", 25.0, 1.8);
        let levels = Levels::new(&tt, &sky130_header());
        let driver = own_driver();
        let pins = pins_digest(&SHIPPED, &driver, &levels).unwrap();
        let mut found = vec![format!("pins {}", &pins[..16])];
        for kind in [ArcKind::Combinational, ArcKind::ThreeStateEnable, ArcKind::ThreeStateDisable] {
            let pull = if kind == ArcKind::ThreeStateDisable { 50e3 } else { 0.0 };
            let point = Point { kind: Kind::Arc(kind), pull, ..arc() };
            let key = point_key(&shared(), &SHIPPED, &driver, &levels, &tt, &point, 2000.0, &pins).unwrap();
            found.push(format!("{:?} {}", kind, &key.key[..16]));
        }
        assert_eq!(found.join("\n"), OWN_GOLDEN.trim().lines().map(str::trim).collect::<Vec<_>>().join("\n"));
    }

    const OWN_GOLDEN: &str = "
        pins 39dfe61d69da6c03
        Combinational 82c5991c7855dcda
        ThreeStateEnable e9c7e8f12ae3815c
        ThreeStateDisable cc2885d90215c1c1
    ";
}
