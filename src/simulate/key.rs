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
    for point in bench::pins_points() {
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

    // digests of the rendered decks and templates since the bench prints ngspice's timing; a change
    // here changes a cache key or a record's template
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
        points.extend(bench::pins_points());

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
        even pins: 069118ba29590de073c19b8b4bb8d2dbaf62445999c1d6ecb545be0a9c755cab
        even Arc(Combinational) Rise deck: 738dca3a4c459437
        even Arc(Combinational) Rise template: 8da1f0ccc8a9f320
        even Arc(Combinational) Fall deck: 49e2adfd05843e94
        even Arc(Combinational) Fall template: e8572d0d5ee0280f
        even Arc(ThreeStateEnable) Rise deck: a8ed3e846aa33b8f
        even Arc(ThreeStateEnable) Rise template: bcb581bb46105a6f
        even Arc(ThreeStateEnable) Fall deck: ad74776e38d26dab
        even Arc(ThreeStateEnable) Fall template: 02418c73f3205181
        even Arc(ThreeStateDisable) Rise deck: 59ca2f139b1d2fbe
        even Arc(ThreeStateDisable) Rise template: b715467091cf121b
        even Arc(ThreeStateDisable) Fall deck: ea6910f85b88f400
        even Arc(ThreeStateDisable) Fall template: cc8a81a9ca46d47a
        even PinCapacitance { pin: Input, side: false } Rise deck: 77bfacee12e092d4
        even PinCapacitance { pin: Input, side: false } Rise template: 77bfacee12e092d4
        even PinCapacitance { pin: Input, side: false } Fall deck: 20ba7355e6b5f7ab
        even PinCapacitance { pin: Input, side: false } Fall template: 20ba7355e6b5f7ab
        even PinCapacitance { pin: Input, side: true } Rise deck: 2fdf23c37c2a51fa
        even PinCapacitance { pin: Input, side: true } Rise template: 2fdf23c37c2a51fa
        even PinCapacitance { pin: Input, side: true } Fall deck: c40feb76050373ee
        even PinCapacitance { pin: Input, side: true } Fall template: c40feb76050373ee
        even PinCapacitance { pin: Enable, side: false } Rise deck: 02a9ae44809bb556
        even PinCapacitance { pin: Enable, side: false } Rise template: 02a9ae44809bb556
        even PinCapacitance { pin: Enable, side: false } Fall deck: df13c8f6c294aea6
        even PinCapacitance { pin: Enable, side: false } Fall template: df13c8f6c294aea6
        even PinCapacitance { pin: Enable, side: true } Rise deck: 4051d0980c0783c6
        even PinCapacitance { pin: Enable, side: true } Rise template: 4051d0980c0783c6
        even PinCapacitance { pin: Enable, side: true } Fall deck: 9aab3bb5a70bde0f
        even PinCapacitance { pin: Enable, side: true } Fall template: 9aab3bb5a70bde0f
        even ZCapacitance { side: false } Rise deck: d091d5c17d9f6201
        even ZCapacitance { side: false } Rise template: d091d5c17d9f6201
        even ZCapacitance { side: false } Fall deck: b5706874b5a3af26
        even ZCapacitance { side: false } Fall template: b5706874b5a3af26
        even ZCapacitance { side: true } Rise deck: 98eefba7e138297d
        even ZCapacitance { side: true } Rise template: 98eefba7e138297d
        even ZCapacitance { side: true } Fall deck: e87307ba9a9ec468
        even ZCapacitance { side: true } Fall template: e87307ba9a9ec468
        even Resistance Rise deck: f6b60ef633c181f3
        even Resistance Rise template: f6b60ef633c181f3
        even Resistance Fall deck: 067c69a3ee9d7b98
        even Resistance Fall template: 067c69a3ee9d7b98
        uneven pins: 06851ef0c8ef2eecbf7f9ce8572b03994f424952c22fe656c995c7adf608d9bc
        uneven Arc(Combinational) Rise deck: 1f114c13186e4f7b
        uneven Arc(Combinational) Rise template: 85f0084a609dbc1c
        uneven Arc(Combinational) Fall deck: 2657696d12dde259
        uneven Arc(Combinational) Fall template: 7fdd235536d7c92c
        uneven Arc(ThreeStateEnable) Rise deck: 8b9f679d285a195f
        uneven Arc(ThreeStateEnable) Rise template: fa72d941ebe9f589
        uneven Arc(ThreeStateEnable) Fall deck: dac261dd98d883a7
        uneven Arc(ThreeStateEnable) Fall template: 92695bc42329d4f8
        uneven Arc(ThreeStateDisable) Rise deck: 2ecc60fb2938fb66
        uneven Arc(ThreeStateDisable) Rise template: 235c3664826fd5b2
        uneven Arc(ThreeStateDisable) Fall deck: e030b609760db854
        uneven Arc(ThreeStateDisable) Fall template: ce6a8560067b101d
        uneven PinCapacitance { pin: Input, side: false } Rise deck: bb799a430731b07f
        uneven PinCapacitance { pin: Input, side: false } Rise template: bb799a430731b07f
        uneven PinCapacitance { pin: Input, side: false } Fall deck: 887c1a14d5ff98bf
        uneven PinCapacitance { pin: Input, side: false } Fall template: 887c1a14d5ff98bf
        uneven PinCapacitance { pin: Input, side: true } Rise deck: 495d26cfe2748559
        uneven PinCapacitance { pin: Input, side: true } Rise template: 495d26cfe2748559
        uneven PinCapacitance { pin: Input, side: true } Fall deck: 08a4bdce57a3c3de
        uneven PinCapacitance { pin: Input, side: true } Fall template: 08a4bdce57a3c3de
        uneven PinCapacitance { pin: Enable, side: false } Rise deck: c598f556c19e1e16
        uneven PinCapacitance { pin: Enable, side: false } Rise template: c598f556c19e1e16
        uneven PinCapacitance { pin: Enable, side: false } Fall deck: 448850730fc475c6
        uneven PinCapacitance { pin: Enable, side: false } Fall template: 448850730fc475c6
        uneven PinCapacitance { pin: Enable, side: true } Rise deck: 58e47b7299b4f8d0
        uneven PinCapacitance { pin: Enable, side: true } Rise template: 58e47b7299b4f8d0
        uneven PinCapacitance { pin: Enable, side: true } Fall deck: c6b02ce4d26ecdb5
        uneven PinCapacitance { pin: Enable, side: true } Fall template: c6b02ce4d26ecdb5
        uneven ZCapacitance { side: false } Rise deck: 7daad9fc16d02336
        uneven ZCapacitance { side: false } Rise template: 7daad9fc16d02336
        uneven ZCapacitance { side: false } Fall deck: e354004a976d2ee1
        uneven ZCapacitance { side: false } Fall template: e354004a976d2ee1
        uneven ZCapacitance { side: true } Rise deck: c4e0ed298c41e0f4
        uneven ZCapacitance { side: true } Rise template: c4e0ed298c41e0f4
        uneven ZCapacitance { side: true } Fall deck: c15b7968cdad015d
        uneven ZCapacitance { side: true } Fall template: c15b7968cdad015d
        uneven Resistance Rise deck: f6b60ef633c181f3
        uneven Resistance Rise template: f6b60ef633c181f3
        uneven Resistance Fall deck: 067c69a3ee9d7b98
        uneven Resistance Fall template: 067c69a3ee9d7b98
        derivation: 1
    ";
}
