use std::collections::{BTreeMap, BTreeSet};

use crate::common::{sha256, ArcKind, Edge};
use crate::record::{CellFiles, PointRecord, PIN_FIGURES};

/// Fields of a drift chain, in the order in which the chain switches them from the base run's
/// input to the new run's.
pub const CHAIN: [&str; 5] = ["ngspice", "options", "models", "corner", "deck"];

/// Out-of-tolerance limits of a move: 1 % of the old value, or 0.5 ps for a time, whichever is larger.
pub const TOLERANCE_PCT: f64 = 1.0;
pub const TOLERANCE_PS: f64 = 0.5;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Quantity {
    Delay,
    Transition,
    Capacitance,
    Resistance,
}

impl Quantity {
    pub fn name(self) -> &'static str {
        match self {
            Quantity::Delay => "delay",
            Quantity::Transition => "transition",
            Quantity::Capacitance => "capacitance",
            Quantity::Resistance => "resistance",
        }
    }

    pub fn unit(self) -> &'static str {
        match self {
            Quantity::Delay | Quantity::Transition => "ps",
            Quantity::Capacitance => "fF",
            Quantity::Resistance => "ohm",
        }
    }

    /// Factor from SI to the unit of the report.
    pub fn scale(self) -> f64 {
        match self {
            Quantity::Delay | Quantity::Transition => 1e12,
            Quantity::Capacitance => 1e15,
            Quantity::Resistance => 1.0,
        }
    }

    pub fn is_time(self) -> bool {
        matches!(self, Quantity::Delay | Quantity::Transition)
    }
}

/// One compared figure: a table entry of an arc edge at one index point, or a figure of the pins job.
/// `corner` is the base run's corner; transition and load are zero for pins figures.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct EntryId {
    pub cell: String,
    pub corner: String,
    pub kind: String,
    pub edge: String,
    pub quantity: Quantity,
    /// f64 bits of the index transition (s) and load index (F)
    pub transition: u64,
    pub load: u64,
}

impl EntryId {
    pub fn transition(&self) -> f64 {
        f64::from_bits(self.transition)
    }

    pub fn load(&self) -> f64 {
        f64::from_bits(self.load)
    }

    pub fn is_arc(&self) -> bool {
        ArcKind::from_name(&self.kind).is_some()
    }

    /// CELL/CORNER/KIND/EDGE, the arc edge or pin figure that an entry is flagged on.
    pub fn arc(&self) -> String {
        format!("{}/{}/{}/{}", self.cell, self.corner, self.kind, self.edge)
    }
}

/// A figure of one run with the digests of the chain's fields that gave it.
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    /// SI units
    pub value: f64,
    pub fields: BTreeMap<String, String>,
}

pub type Figures = BTreeMap<EntryId, Figure>;

/// A cell and corner of a run as the differ reads it: the cell record and the points taken.
pub struct CellView<'a> {
    pub cell: &'a CellFiles,
    /// the base run's corner that this one is compared with
    pub corner: &'a str,
    /// the corner's name in this run
    pub own_corner: &'a str,
    pub slew_derate: f64,
}

/// The point's label less its pull, which is a derived value: kind, edge, transition and load.
pub fn identity(label: &str) -> &str {
    label.split(" pull=").next().unwrap_or(label)
}

fn chain_fields(point: &PointRecord) -> Result<BTreeMap<String, String>, String> {
    let mut fields = BTreeMap::new();
    for name in CHAIN {
        let digest = if name == "deck" { Some(&point.template) } else { point.fields.get(name) };
        let digest = digest
            .filter(|digest| !digest.is_empty())
            .ok_or_else(|| format!("point {} of {} has no {} digest", point.label, point.cell, name))?;
        fields.insert(name.to_string(), digest.clone());
    }
    Ok(fields)
}

fn number(value: f64) -> String {
    format!("{:.6e}", value)
}

/// The figures of the cells of a run on the final index that each cell record gives: delay and
/// transition at every index point of the six arc edges (delay only for a disable arc), and the
/// pin figures, whose fields are those of the pins points together.
pub fn figures(cells: &[CellView], points: &[PointRecord]) -> Result<Figures, String> {
    let mut by_label: BTreeMap<(&str, &str, &str), &PointRecord> = BTreeMap::new();
    for point in points {
        by_label.insert((point.cell.as_str(), point.corner.as_str(), identity(&point.label)), point);
    }

    let mut found = Figures::new();
    for view in cells {
        let cell = &view.cell.name;
        let id = |kind: &str, edge: &str, quantity: Quantity, transition: f64, load: f64| EntryId {
            cell: cell.clone(),
            corner: view.corner.to_string(),
            kind: kind.to_string(),
            edge: edge.to_string(),
            quantity,
            transition: transition.to_bits(),
            load: load.to_bits(),
        };
        if view.cell.arcs.is_empty() {
            return Err(format!("{} at {}: the record holds no index", cell, view.own_corner));
        }
        for arc in &view.cell.arcs {
            let kind = ArcKind::from_name(&arc.kind).ok_or_else(|| format!("{}: no arc kind {}", cell, arc.kind))?;
            Edge::from_name(&arc.edge).ok_or_else(|| format!("{}: no edge {}", cell, arc.edge))?;
            for &x in &arc.index_1 {
                for &y in &arc.index_2 {
                    let label = format!("{} {} tr={} load={}", arc.kind, arc.edge, number(x), number(y));
                    let point = by_label
                        .get(&(cell.as_str(), view.own_corner, label.as_str()))
                        .ok_or_else(|| format!("{} at {}: no point {} on the index", cell, view.own_corner, label))?;
                    let fields = chain_fields(point)?;
                    let value =
                        |name: &str| {
                            point.values.get(name).copied().filter(|value| value.is_finite()).ok_or_else(|| {
                                format!("{} at {}: point {} has no {}", cell, view.own_corner, label, name)
                            })
                        };
                    found.insert(
                        id(&arc.kind, &arc.edge, Quantity::Delay, x, y),
                        Figure { value: value("zd_delay")?, fields: fields.clone() },
                    );
                    if kind != ArcKind::ThreeStateDisable {
                        let transition = value("zd_slew")? / view.slew_derate;
                        found.insert(
                            id(&arc.kind, &arc.edge, Quantity::Transition, x, y),
                            Figure { value: transition, fields },
                        );
                    }
                }
            }
        }

        // the pin figures follow from every pins point of the cell and corner
        let pins: Vec<&PointRecord> = points
            .iter()
            .filter(|point| {
                point.cell == *cell
                    && point.corner == view.own_corner
                    && ArcKind::from_name(point.label.split(' ').next().unwrap_or("")).is_none()
            })
            .collect();
        if pins.is_empty() {
            return Err(format!("{} at {}: no pins point was taken", cell, view.own_corner));
        }
        let mut fields = chain_fields(pins[0])?;
        let mut decks: Vec<String> = Vec::new();
        for point in &pins {
            let own = chain_fields(point)?;
            for name in ["ngspice", "options", "models", "corner"] {
                if own[name] != fields[name] {
                    return Err(format!(
                        "{} at {}: the pins points differ in their {} field",
                        cell, view.own_corner, name
                    ));
                }
            }
            decks.push(own["deck"].clone());
        }
        decks.sort();
        fields.insert("deck".to_string(), sha256(decks.join("\n").as_bytes()));
        for name in PIN_FIGURES {
            let value = view
                .cell
                .pins
                .get(name)
                .copied()
                .filter(|value| value.is_finite())
                .ok_or_else(|| format!("{} at {}: the record has no pin figure {}", cell, view.own_corner, name))?;
            let (what, edge) = name.rsplit_once('_').expect("pin figures are WHAT_EDGE");
            let (kind, quantity) = match what {
                "resistance" => ("resistance".to_string(), Quantity::Resistance),
                other => (format!("{}_capacitance", other), Quantity::Capacitance),
            };
            found.insert(id(&kind, edge, quantity, 0.0, 0.0), Figure { value, fields: fields.clone() });
        }
    }
    Ok(found)
}

/// The chain fields whose digests differ between two figures, in chain order.
pub fn differing(old: &Figure, new: &Figure) -> Vec<&'static str> {
    CHAIN.iter().copied().filter(|name| old.fields.get(*name) != new.fields.get(*name)).collect()
}

/// Whether a move lies outside 1 % of the old value or, for a time, 0.5 ps, whichever is larger.
pub fn out_of_tolerance(quantity: Quantity, old: f64, new: f64) -> bool {
    let change = (new - old).abs();
    let mut allowed = TOLERANCE_PCT / 100.0 * old.abs();
    if quantity.is_time() {
        allowed = allowed.max(TOLERANCE_PS * 1e-12);
    }
    change > allowed
}

/// Why an entry moved.
#[derive(Debug, Clone, PartialEq)]
pub enum Cause {
    /// no field differs and the value is the same
    None,
    /// exactly one field differs
    Field(&'static str),
    /// several fields differ; each step's share by field, in chain order
    Chain(Vec<(&'static str, f64)>),
    /// several fields differ and a state of the chain could not be taken
    Unattributed(String),
    /// the value moved while no field differs, which the records cannot explain
    Unexplained,
}

impl Cause {
    pub fn name(&self) -> String {
        match self {
            Cause::None => "none".to_string(),
            Cause::Field(field) => field.to_string(),
            Cause::Chain(_) => "chain".to_string(),
            Cause::Unattributed(_) => "unattributed".to_string(),
            Cause::Unexplained => "unexplained".to_string(),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub id: EntryId,
    /// the new run's corner
    pub corner: String,
    pub old: f64,
    pub new: f64,
    pub fields: Vec<&'static str>,
    pub cause: Cause,
    pub out_of_tolerance: bool,
}

impl Compared {
    pub fn change(&self) -> f64 {
        self.new - self.old
    }

    /// change in percent of |old|, none where old is 0
    pub fn change_pct(&self) -> Option<f64> {
        (self.old != 0.0).then(|| 100.0 * self.change() / self.old.abs())
    }
}

/// A state of the chain: the base run with the first `switched` chain fields taken from the new run.
/// Its figures, or why it could not be taken.
pub type State = Result<Figures, String>;

/// The fields that the chain must switch: every field that differs for an entry with more than one.
pub fn chain_of(old: &Figures, new: &Figures) -> Vec<&'static str> {
    let mut switched = BTreeSet::new();
    for (id, figure) in old {
        if let Some(other) = new.get(id) {
            let fields = differing(figure, other);
            if fields.len() > 1 {
                switched.extend(fields);
            }
        }
    }
    CHAIN.iter().copied().filter(|name| switched.contains(name)).collect()
}

/// Compares the base figures with the new ones on the base run's entries. `states` holds the
/// chain's intermediate states in the order of `chain_of`, one fewer than its fields. An entry
/// that only one run has fails, because both were taken on the base run's index.
pub fn compare(
    old: &Figures,
    new: &Figures,
    corners: &BTreeMap<String, String>,
    states: &[State],
) -> Result<Vec<Compared>, String> {
    let chain = chain_of(old, new);
    if !chain.is_empty() && states.len() != chain.len() - 1 {
        return Err(format!(
            "the chain over {} needs {} intermediate states, not {}",
            chain.join(", "),
            chain.len() - 1,
            states.len()
        ));
    }
    if let Some(id) = new.keys().find(|id| !old.contains_key(*id)) {
        return Err(format!(
            "{} {} {} {} at {}: the new run has an entry that the base run lacks",
            id.cell,
            id.kind,
            id.edge,
            id.quantity.name(),
            id.corner
        ));
    }

    let mut compared = Vec::new();
    for (id, figure) in old {
        let other = new.get(id).ok_or_else(|| {
            format!(
                "{} {} {} {} at {}: the new run lacks an entry of the base run",
                id.cell,
                id.kind,
                id.edge,
                id.quantity.name(),
                id.corner
            )
        })?;
        let fields = differing(figure, other);
        let cause = match fields.len() {
            0 if other.value == figure.value => Cause::None,
            0 => Cause::Unexplained,
            1 => Cause::Field(fields[0]),
            _ => shares(id, figure.value, other.value, &chain, states),
        };
        compared.push(Compared {
            id: id.clone(),
            corner: corners.get(&id.corner).cloned().unwrap_or_else(|| id.corner.clone()),
            old: figure.value,
            new: other.value,
            out_of_tolerance: out_of_tolerance(id.quantity, figure.value, other.value),
            fields,
            cause,
        });
    }
    Ok(compared)
}

/// Each chain step's share of an entry's move: the value after the step less the value before.
fn shares(id: &EntryId, old: f64, new: f64, chain: &[&'static str], states: &[State]) -> Cause {
    let mut values = vec![old];
    for (step, state) in states.iter().enumerate() {
        match state {
            Ok(figures) => match figures.get(id) {
                Some(figure) => values.push(figure.value),
                None => return Cause::Unattributed(format!("the chain state after {} has no such entry", chain[step])),
            },
            Err(reason) => {
                return Cause::Unattributed(format!(
                    "the chain state after {} could not be taken: {}",
                    chain[step], reason
                ))
            }
        }
    }
    values.push(new);
    Cause::Chain(chain.iter().copied().zip(values.windows(2).map(|pair| pair[1] - pair[0])).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fields(changed: &[&str]) -> BTreeMap<String, String> {
        CHAIN
            .iter()
            .map(|name| {
                (
                    name.to_string(),
                    if changed.contains(name) { format!("{}-new", name) } else { format!("{}-old", name) },
                )
            })
            .collect()
    }

    fn id(kind: &str, quantity: Quantity) -> EntryId {
        EntryId {
            cell: "cell".to_string(),
            corner: "tt".to_string(),
            kind: kind.to_string(),
            edge: "fall".to_string(),
            quantity,
            transition: 0.1e-9f64.to_bits(),
            load: 5e-15f64.to_bits(),
        }
    }

    fn one(id: &EntryId, value: f64, changed: &[&str]) -> Figures {
        Figures::from([(id.clone(), Figure { value, fields: fields(changed) })])
    }

    fn corners() -> BTreeMap<String, String> {
        BTreeMap::from([("tt".to_string(), "tt".to_string())])
    }

    #[test]
    fn each_single_field_is_the_cause() {
        let entry = id("three_state_enable", Quantity::Delay);
        for field in CHAIN {
            let compared =
                compare(&one(&entry, 100e-12, &[]), &one(&entry, 103e-12, &[field]), &corners(), &[]).unwrap();
            assert_eq!(compared[0].cause, Cause::Field(field));
            assert_eq!(compared[0].fields, vec![field]);
            assert!(compared[0].out_of_tolerance);
        }
    }

    #[test]
    fn two_fields_split_by_the_chain_in_its_order() {
        let entry = id("three_state_disable", Quantity::Delay);
        let old = one(&entry, 100e-12, &[]);
        // given as corner and options, switched as options then corner
        let new = one(&entry, 110e-12, &["corner", "options"]);
        assert_eq!(chain_of(&old, &new), vec!["options", "corner"]);
        let state = one(&entry, 101e-12, &["options"]);
        let compared = compare(&old, &new, &corners(), &[Ok(state)]).unwrap();
        let Cause::Chain(steps) = &compared[0].cause else { panic!("{:?}", compared[0].cause) };
        assert_eq!(steps.iter().map(|(field, _)| *field).collect::<Vec<_>>(), vec!["options", "corner"]);
        assert!((steps[0].1 - 1e-12).abs() < 1e-24 && (steps[1].1 - 9e-12).abs() < 1e-24, "{:?}", steps);
        assert!((steps[0].1 + steps[1].1 - compared[0].change()).abs() < 1e-24);
        assert!(compare(&old, &new, &corners(), &[]).unwrap_err().contains("needs 1 intermediate states"));
    }

    #[test]
    fn an_entry_whose_chain_state_is_gone_is_unattributed() {
        let entry = id("combinational", Quantity::Transition);
        let old = one(&entry, 50e-12, &[]);
        let new = one(&entry, 52e-12, &["models", "deck"]);
        let gone = compare(
            &old,
            &new,
            &corners(),
            &[Err("model library continuous/parameters_fet_tt.spice changed since run abc".to_string())],
        )
        .unwrap();
        match &gone[0].cause {
            Cause::Unattributed(reason) => {
                assert!(reason.contains("after models") && reason.contains("parameters_fet_tt.spice"), "{}", reason)
            }
            other => panic!("{:?}", other),
        }
        let missing = compare(&old, &new, &corners(), &[Ok(Figures::new())]).unwrap();
        assert!(matches!(&missing[0].cause, Cause::Unattributed(reason) if reason.contains("no such entry")));
        // a single field needs no state, so an entry keeps its cause when old inputs are gone
        let single = compare(&old, &one(&entry, 52e-12, &["models"]), &corners(), &[]).unwrap();
        assert_eq!(single[0].cause, Cause::Field("models"));
    }

    #[test]
    fn a_move_without_a_differing_field_is_unexplained() {
        let entry = id("combinational", Quantity::Delay);
        let compared = compare(&one(&entry, 50e-12, &[]), &one(&entry, 50.1e-12, &[]), &corners(), &[]).unwrap();
        assert_eq!(compared[0].cause, Cause::Unexplained);
        let same = compare(&one(&entry, 50e-12, &[]), &one(&entry, 50e-12, &[]), &corners(), &[]).unwrap();
        assert_eq!(same[0].cause, Cause::None);
    }

    #[test]
    fn entries_of_one_run_only_fail() {
        let entry = id("combinational", Quantity::Delay);
        let other = EntryId { edge: "rise".to_string(), ..entry.clone() };
        assert!(compare(&one(&entry, 1e-12, &[]), &Figures::new(), &corners(), &[])
            .unwrap_err()
            .contains("lacks an entry"));
        let mut both = one(&entry, 1e-12, &[]);
        both.extend(one(&other, 1e-12, &[]));
        assert!(compare(&one(&entry, 1e-12, &[]), &both, &corners(), &[]).unwrap_err().contains("base run lacks"));
    }

    #[test]
    fn tolerance_is_one_percent_or_half_a_picosecond() {
        let delay = Quantity::Delay;
        // 1 % of 200 ps is 2 ps, larger than 0.5 ps
        assert!(!out_of_tolerance(delay, 200e-12, 201.99e-12));
        assert!(out_of_tolerance(delay, 200e-12, 202.01e-12));
        assert!(!out_of_tolerance(delay, 200e-12, 198.01e-12));
        assert!(out_of_tolerance(delay, 200e-12, 197.99e-12));
        // 0.5 ps where 1 % is less
        assert!(!out_of_tolerance(Quantity::Transition, 20e-12, 20.49e-12));
        assert!(out_of_tolerance(Quantity::Transition, 20e-12, 20.51e-12));
        assert!(!out_of_tolerance(delay, -20e-12, -20.49e-12));
        assert!(out_of_tolerance(delay, -20e-12, -20.51e-12));
        // a capacitance or resistance has the 1 % alone
        assert!(!out_of_tolerance(Quantity::Capacitance, 2e-15, 2.0199e-15));
        assert!(out_of_tolerance(Quantity::Capacitance, 2e-15, 2.0201e-15));
        assert!(out_of_tolerance(Quantity::Resistance, 3000.0, 3030.1));
        assert!(!out_of_tolerance(Quantity::Resistance, 3000.0, 2970.1));
    }

    #[test]
    fn identity_leaves_the_pull_out() {
        assert_eq!(
            identity("three_state_disable rise tr=1.000000e-11 load=5.000000e-15 pull=5.000000e4"),
            "three_state_disable rise tr=1.000000e-11 load=5.000000e-15"
        );
        assert_eq!(
            identity("combinational fall tr=1.000000e-11 load=5.000000e-15"),
            "combinational fall tr=1.000000e-11 load=5.000000e-15"
        );
    }

    fn key_figure(models: &str, resistance: f64, point: crate::simulate::bench::Point) -> Figure {
        use crate::simulate::{bench, deck::SHIPPED, key};
        let corner =
            crate::common::Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), temp: 25.0, vdd: 1.8 };
        let levels = bench::Levels::new(&corner, &crate::common::sky130_header());
        let shared = key::Shared::new(
            ".option reltol=1e-3\n.option autostop".to_string(),
            models.to_string(),
            "ngspice-45".to_string(),
        );
        let driver = bench::test_driver();
        let pins = key::pins_digest(&SHIPPED, &driver, &levels).unwrap();
        let key = key::point_key(&shared, &SHIPPED, &driver, &levels, &corner, &point, resistance, &pins).unwrap();
        let mut fields: BTreeMap<String, String> =
            key::FIELDS.iter().map(|name| name.to_string()).zip(key.fields.iter().cloned()).collect();
        fields.insert("deck".to_string(), key.template.clone());
        Figure { value: 0.0, fields }
    }

    #[test]
    fn a_model_change_that_raises_the_pull_is_counted_under_the_models() {
        use crate::simulate::bench::{Kind, Point};
        // the edited model raises the holding on-resistance from 2 to 2.4 kohm, so the pull goes
        // from 50 to 60 kohm and the applied load and step move with it
        let point = |pull: f64, applied: f64| Point {
            kind: Kind::Arc(ArcKind::ThreeStateDisable),
            edge: Edge::Rise,
            transition: 0.1e-9,
            load: 5e-15,
            applied,
            pull,
        };
        let old = key_figure("sky130.lib.spice aa\n", 2000.0, point(50e3, 3e-15));
        let new = key_figure("sky130.lib.spice bb\n", 2400.0, point(60e3, 2.9e-15));
        assert_eq!(differing(&old, &new), vec!["models"]);
        // the same pull from a deck edit of the ratio is a deck change
        let edited = key_figure("sky130.lib.spice aa\n", 2000.0, point(60e3, 3e-15));
        assert_eq!(differing(&old, &edited), vec!["deck"]);
    }

    fn cell_record(arcs: Vec<crate::characterise::flow::ArcIndex>) -> CellFiles {
        CellFiles {
            name: "cell".to_string(),
            lib: None,
            templates: None,
            pins: PIN_FIGURES.iter().map(|name| (name.to_string(), 1.0)).collect(),
            arcs,
            cost: Default::default(),
            left_out: Vec::new(),
        }
    }

    fn point_record(label: &str, values: &[(&str, f64)]) -> PointRecord {
        PointRecord {
            cell: "cell".to_string(),
            corner: "tt".to_string(),
            label: label.to_string(),
            key: format!("key {}", label),
            fields: ["deck", "corner", "options", "models", "ngspice"]
                .iter()
                .map(|name| (name.to_string(), format!("{} digest", name)))
                .collect(),
            template: format!("template {}", label),
            derived: BTreeMap::new(),
            values: values.iter().map(|(name, value)| (name.to_string(), *value)).collect(),
            failed: Vec::new(),
        }
    }

    #[test]
    fn figures_take_every_index_point_and_the_pins() {
        let arcs = vec![
            crate::characterise::flow::ArcIndex {
                kind: "combinational".to_string(),
                pin: None,
                edge: "rise".to_string(),
                index_1: vec![1e-11, 2e-11],
                index_2: vec![5e-15],
            },
            crate::characterise::flow::ArcIndex {
                kind: "three_state_disable".to_string(),
                pin: None,
                edge: "fall".to_string(),
                index_1: vec![1e-11],
                index_2: vec![5e-15],
            },
        ];
        let mut points = vec![
            point_record(
                "combinational rise tr=1.000000e-11 load=5.000000e-15",
                &[("zd_delay", 3e-11), ("zd_slew", 4e-11)],
            ),
            point_record(
                "combinational rise tr=2.000000e-11 load=5.000000e-15",
                &[("zd_delay", 3.5e-11), ("zd_slew", 4.5e-11)],
            ),
            point_record(
                "three_state_disable fall tr=1.000000e-11 load=5.000000e-15 pull=5.000000e4",
                &[("zd_delay", 2e-10), ("zd_slew", 0.0)],
            ),
            point_record("resistance rise tr=1.000000e-8 load=0.000000e0", &[("zd_q", 1e-15)]),
            point_record("z_capacitance side=0 fall tr=1.000000e-10 load=0.000000e0", &[("zd_q", 1e-15)]),
        ];
        let record = cell_record(arcs);
        let view = || vec![CellView { cell: &record, corner: "tt", own_corner: "tt", slew_derate: 0.5 }];
        let found = figures(&view(), &points).unwrap();
        // two delays and two transitions, one disable delay, eight pin figures
        assert_eq!(found.len(), 13);
        let transition =
            found.iter().find(|(id, _)| id.quantity == Quantity::Transition && id.transition() == 2e-11).unwrap().1;
        assert!((transition.value - 9e-11).abs() < 1e-22);
        assert_eq!(transition.fields["deck"], "template combinational rise tr=2.000000e-11 load=5.000000e-15");
        let pins = found.iter().find(|(id, _)| id.kind == "resistance").unwrap().1;
        assert_ne!(pins.fields["deck"], "template resistance rise tr=1.000000e-8 load=0.000000e0");

        points[1].values.remove("zd_slew");
        assert!(figures(&view(), &points).unwrap_err().contains("has no zd_slew"));
        points.remove(1);
        assert!(figures(&view(), &points).unwrap_err().contains("no point combinational rise tr=2.000000e-11"));
        let empty = cell_record(Vec::new());
        assert!(figures(&[CellView { cell: &empty, corner: "tt", own_corner: "tt", slew_derate: 1.0 }], &points)
            .unwrap_err()
            .contains("no index"));
    }
}
