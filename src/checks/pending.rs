use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

use crate::characterise::direct::Quantity;
use crate::characterise::misses::{self, left_out, LeftOut};
use crate::checks::medians::{self, CornerMedians};
use crate::checks::reconcile::{self, arc_of, edge_of, place_word, quantity_of};
use crate::common::GATE_OUTPUT;
use crate::common::{plain_word, ArcKind, Edge};
use crate::drift;
use crate::liberty::reader::{self, Library};

// accuracy checks of signoff, and prefixes of the project's own
const ACCURACY_CHECKS: [&str; 2] = ["arcs", "reference"];
const OWN_ACCURACY: [&str; 3] = ["unseen", "paths", "median"];
/// the name of the project's own rows, which no signoff configuration takes
pub const PROJECT: &str = "zd";

// rows

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

/// Rows of the list: the first word is the key and the rest the reason; `#` starts a comment line.
pub fn rows(text: &str) -> Vec<Row> {
    let mut found = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let (key, rest) = trimmed.split_once(char::is_whitespace).unwrap_or((trimmed, ""));
        // signoff trims these characters off a reason, so a reason of only these is none
        let reason = rest.trim_matches(|c: char| c.is_whitespace() || c == '|' || c == '#');
        found.push(Row { line: index + 1, key: key.to_string(), reason: reason.to_string() });
    }
    found
}

// keys

/// The key of a pending row of a left-out arc: zd:left_out:CELL/CORNER/KIND/EDGE, with a gate's
/// related pin before the edge.
pub fn left_out_key(arc: &LeftOut) -> String {
    format!("{PROJECT}:left_out:{}", arc.item())
}

/// The arc that a delay or slew item names.
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub quantity: Quantity,
    pub related: String,
    pub sense: Option<String>,
    pub edge: Edge,
}

/// An item pattern of an accuracy check. Only the fields before the first one with `*` are known,
/// because `*` also matches across `/`.
#[derive(Debug, Clone, PartialEq)]
pub struct Pattern {
    pub exact: bool,
    pub cell: Option<String>,
    pub corner: Option<String>,
    pub timing: Option<Timing>,
}

fn split_pattern(item: &str) -> Result<(Vec<&str>, usize), String> {
    let fields: Vec<&str> = item.split('/').collect();
    let known = fields.iter().position(|field| field.contains('*')).unwrap_or(fields.len());
    if let Some(empty) = fields.iter().position(|field| field.is_empty()) {
        return Err(format!("item `{}` has an empty field {}", item, empty + 1));
    }
    Ok((fields, known))
}

fn plain_field(field: &str, what: &str) -> Result<String, String> {
    if plain_word(field) {
        Ok(field.to_string())
    } else {
        Err(format!("{} `{}` is no plain name", what, field))
    }
}

/// CELL/CORNER/(delay|slew)/PIN-Z[~neg|~pos]/(rise|fall)[/between|/bendN], or CELL/CORNER/WHAT/...
/// for the other items of the arcs check.
pub fn arcs_pattern(item: &str) -> Result<Pattern, String> {
    let (fields, known) = split_pattern(item)?;
    let literal = &fields[..known];
    let exact = known == fields.len();
    let fail = |message: String| format!("item `{}`: {}", item, message);

    let cell = literal.first().map(|field| plain_field(field, "cell")).transpose().map_err(fail)?;
    let corner = literal.get(1).map(|field| plain_field(field, "corner")).transpose().map_err(fail)?;
    if let Some(word) = literal.get(2) {
        if !word.chars().all(|c| c.is_ascii_lowercase() || c == '_') {
            return Err(fail(format!("`{}` is no quantity", word)));
        }
    }
    let quantity = literal.get(2).and_then(|word| quantity_of(word));
    let mut timing = None;
    if let Some(quantity) = quantity {
        let arc = literal.get(3).map(|word| arc_of(word)).transpose().map_err(fail)?;
        let edge = match literal.get(4) {
            Some(word) => Some(edge_of(word).ok_or_else(|| fail(format!("`{}` is neither rise nor fall", word)))?),
            None => None,
        };
        if let Some(word) = literal.get(5) {
            if !place_word(word) {
                return Err(fail(format!("`{}` is neither between nor a bend", word)));
            }
        }
        if literal.len() > 6 {
            return Err(fail(format!("{} fields, a delay or slew item has at most 6", fields.len())));
        }
        if exact && fields.len() < 5 {
            return Err(fail("a delay or slew item is CELL/CORNER/QUANTITY/ARC/EDGE".to_string()));
        }
        if let (Some((related, sense, _)), Some(edge)) = (arc, edge) {
            timing = Some(Timing { quantity, related, sense, edge });
        }
    } else if exact && fields.len() < 3 {
        return Err(fail("an arcs item is CELL/CORNER/WHAT".to_string()));
    }
    Ok(Pattern { exact, cell, corner, timing })
}

/// CORNER/WHAT
pub fn reference_pattern(item: &str) -> Result<Pattern, String> {
    let (fields, known) = split_pattern(item)?;
    let exact = known == fields.len();
    let corner = fields[..known]
        .first()
        .map(|field| plain_field(field, "corner"))
        .transpose()
        .map_err(|message| format!("item `{}`: {}", item, message))?;
    if exact && fields.len() < 2 {
        return Err(format!("item `{}`: a reference item is CORNER/WHAT", item));
    }
    Ok(Pattern { exact, cell: None, corner, timing: None })
}

#[derive(Debug, Clone, PartialEq)]
pub enum Key {
    /// NAME:arcs or NAME:reference; no pattern waives the whole check
    Accuracy {
        check: String,
        item: String,
        pattern: Option<Pattern>,
    },
    LeftOut(LeftOut),
    /// NAME:liberty:CORNER/present, a corner left out of signoff
    CornerPresent(String),
    /// zd:reltol:CELL/CORNER/KIND/EDGE, an arc edge that moves more than the drift tolerance
    /// between reltol 1e-3 and 1e-4
    Reltol(String),
    /// zd:unseen..., zd:paths..., zd:median...
    OwnAccuracy,
    Other,
}

/// The key and the kind it is counted under in the summary.
pub fn key(text: &str) -> Result<(Key, String), String> {
    let mut parts = text.splitn(3, ':');
    let name = parts.next().unwrap_or("");
    let check = parts.next().ok_or_else(|| format!("key `{}` is not NAME:CHECK[:ITEM]", text))?;
    let item = parts.next().unwrap_or("");
    let name_ok =
        !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '-' | '.' | '*' | '/'));
    if !name_ok {
        return Err(format!("key `{}` has no usable name before its first colon", text));
    }
    let check_ok = check == "*" || (!check.is_empty() && check.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'));
    if !check_ok {
        return Err(format!("key `{}` has no usable check after its first colon", text));
    }

    if ACCURACY_CHECKS.contains(&check) {
        let whole = item.chars().all(|c| c == '*');
        let pattern = if whole {
            None
        } else if check == "arcs" {
            Some(arcs_pattern(item)?)
        } else {
            Some(reference_pattern(item)?)
        };
        let key = Key::Accuracy { check: check.to_string(), item: item.to_string(), pattern };
        return Ok((key, check.to_string()));
    }
    if check == "liberty" {
        if let Some(corner) = item.strip_suffix("/present").filter(|corner| plain_word(corner)) {
            return Ok((Key::CornerPresent(corner.to_string()), check.to_string()));
        }
    }
    if name != PROJECT {
        return Ok((Key::Other, check.to_string()));
    }
    let kind = format!("{PROJECT}:{check}");
    if check == "left_out" {
        let arc = left_out(item).map_err(|message| format!("key `{}`: {}", text, message))?;
        return Ok((Key::LeftOut(arc), kind));
    }
    if check == "reltol" {
        left_out(item).map_err(|message| format!("key `{}`: {}", text, message))?;
        return Ok((Key::Reltol(item.to_string()), kind));
    }
    if OWN_ACCURACY.iter().any(|prefix| check.starts_with(prefix)) {
        return Ok((Key::OwnAccuracy, kind));
    }
    Ok((Key::Other, kind))
}

/// A number of a reason with the unit that follows it and the count of its decimals.
#[derive(Debug, Clone, PartialEq)]
pub struct Measure {
    pub value: f64,
    pub decimals: usize,
    pub unit: &'static str,
}

/// The numbers of a reason that `%` or `ps` follows.
pub fn measures(reason: &str) -> Vec<Measure> {
    let characters: Vec<char> = reason.chars().collect();
    let digits_from = |mut end: usize| {
        while end < characters.len() && characters[end].is_ascii_digit() {
            end += 1;
        }
        end
    };
    let mut found = Vec::new();
    let mut at = 0;
    while at < characters.len() {
        let starts = characters[at].is_ascii_digit()
            && (at == 0 || !(characters[at - 1].is_alphanumeric() || matches!(characters[at - 1], '_' | '.')));
        if !starts {
            at += 1;
            continue;
        }
        let mut end = digits_from(at);
        let mut decimals = 0;
        if end + 1 < characters.len() && characters[end] == '.' && characters[end + 1].is_ascii_digit() {
            let point = end;
            end = digits_from(end + 1);
            decimals = end - point - 1;
        }
        let value: f64 = characters[at..end].iter().collect::<String>().parse().expect("digits parse");
        let mut unit = end;
        while unit < characters.len() && characters[unit] == ' ' {
            unit += 1;
        }
        let rest: String = characters[unit..].iter().collect();
        if rest.starts_with('%') {
            found.push(Measure { value, decimals, unit: "%" });
        } else if rest
            .strip_prefix("ps")
            .is_some_and(|after| !after.starts_with(|c: char| c.is_alphanumeric() || c == '_'))
        {
            found.push(Measure { value, decimals, unit: "ps" });
        }
        at = end.max(at + 1);
    }
    found
}

/// Whether a reason gives a measured error: a number followed by % or ps.
pub fn carries_error(reason: &str) -> bool {
    !measures(reason).is_empty()
}

/// Whether a reason gives a percentage that rounds, at its own decimals, to the value.
pub fn carries_percent(reason: &str, value: f64) -> bool {
    measures(reason).iter().any(|measure| {
        measure.unit == "%" && (measure.value - value).abs() <= 0.5 * 10f64.powi(-(measure.decimals as i32)) + 1e-9
    })
}

/// Whether a reason gives every median that the corner has.
pub fn carries_medians(reason: &str, corner: &CornerMedians) -> bool {
    [corner.enable, corner.overall].into_iter().flatten().all(|value| carries_percent(reason, value))
}

// what the libraries hold

#[derive(Debug, Clone, PartialEq)]
struct Group {
    related: String,
    kind: Option<ArcKind>,
    sense: Option<String>,
    tables: Vec<(Quantity, Edge)>,
}

/// The cells and the timing groups of Z or a gate's Y in the written libraries, by corner.
#[derive(Debug, Clone, Default)]
pub struct Written {
    corners: BTreeSet<String>,
    cells: BTreeMap<(String, String), Vec<Group>>,
}

impl Written {
    pub fn add(&mut self, library: &Library) -> Result<(), String> {
        let corner = library.conditions()?.name.clone();
        self.corners.insert(corner.clone());
        for cell in &library.cells {
            let groups = self.cells.entry((corner.clone(), cell.name.clone())).or_default();
            let outputs = ["Z", GATE_OUTPUT].into_iter().filter_map(|name| cell.pin(name));
            for timing in outputs.flat_map(|output| output.timing.iter()) {
                let mut tables = Vec::new();
                for (table, quantity, edge) in [
                    (&timing.cell_rise, Quantity::Delay, Edge::Rise),
                    (&timing.cell_fall, Quantity::Delay, Edge::Fall),
                    (&timing.rise_transition, Quantity::Transition, Edge::Rise),
                    (&timing.fall_transition, Quantity::Transition, Edge::Fall),
                ] {
                    if table.is_some() {
                        tables.push((quantity, edge));
                    }
                }
                groups.push(Group {
                    related: timing.related_pin.clone(),
                    kind: reader::arc_kind(timing.timing_type.as_deref()).ok(),
                    sense: timing.timing_sense.clone(),
                    tables,
                });
            }
        }
        Ok(())
    }

    /// Why the libraries cannot hold what the pattern names, if they cannot.
    pub fn absence(&self, pattern: &Pattern) -> Option<String> {
        if let Some(corner) = &pattern.corner {
            if !self.corners.contains(corner) {
                return Some(format!("no written library is for corner {}", corner));
            }
        }
        let cell = pattern.cell.as_ref()?;
        let in_corner = |key: &(String, String)| pattern.corner.as_ref().is_none_or(|corner| &key.0 == corner);
        if !self.cells.keys().any(|key| &key.1 == cell && in_corner(key)) {
            return Some(format!("cell {} is in no written library of that corner", cell));
        }
        let (timing, corner) = (pattern.timing.as_ref()?, pattern.corner.as_ref()?);
        let groups = &self.cells[&(corner.clone(), cell.clone())];
        let present = groups.iter().any(|group| {
            group.related == timing.related
                && timing
                    .sense
                    .as_ref()
                    .is_none_or(|sense| group.sense.as_deref().is_some_and(|given| given.starts_with(sense.as_str())))
                && group.tables.contains(&(timing.quantity, timing.edge))
        });
        if present {
            return None;
        }
        let table = match timing.quantity {
            Quantity::Delay => format!("cell_{}", timing.edge),
            Quantity::Transition => format!("{}_transition", timing.edge),
        };
        Some(format!("{} at {} has no timing group from {} with {}", cell, corner, timing.related, table))
    }

    /// Whether the library of the arc's corner has a group of its kind with a table for its edge.
    pub fn holds(&self, arc: &LeftOut) -> bool {
        self.cells.get(&(arc.corner.clone(), arc.cell.clone())).is_some_and(|groups| {
            groups.iter().any(|group| {
                group.kind == Some(arc.kind)
                    && arc.pin.as_ref().is_none_or(|pin| &group.related == pin)
                    && group.tables.iter().any(|&(_, edge)| edge == arc.edge)
            })
        })
    }
}

// the gate

/// What the rows are judged against.
#[derive(Debug, Clone, Default)]
pub struct Facts {
    pub written: Written,
    /// arcs of the misses CSVs, with the file and line that lists each
    pub missed: BTreeMap<LeftOut, String>,
    /// items that a reconciled CSV lists as explained
    pub explained: BTreeSet<String>,
    /// medians of each corner, with the file and line that gives them
    pub medians: BTreeMap<String, (CornerMedians, String)>,
    /// arc edges that the reltol study's drift report flags, with their largest move in percent
    /// and the report; none where no report is given
    pub reltol: Option<(BTreeMap<String, f64>, String)>,
}

/// Nothing, or why the row fails.
pub fn judge(row: &Row, key: &Key, facts: &Facts) -> Option<String> {
    match key {
        Key::Other => None,
        Key::OwnAccuracy => Some("waives one of the project's own accuracy checks".to_string()),
        Key::Accuracy { check, pattern: None, .. } => Some(format!("waives the whole {} check", check)),
        Key::Accuracy { check, item, pattern: Some(pattern) } => {
            // a tool: row claims a fault of signoff, which needs the reconciliation even where the item is gone
            if row.reason.starts_with("tool:") {
                if !pattern.exact {
                    return Some("a tool: row must name one item, not a pattern".to_string());
                }
                if !facts.explained.contains(item) {
                    return Some(format!("no reconciled CSV explains {}", item));
                }
                return None;
            }
            if facts.written.absence(pattern).is_some() {
                return None;
            }
            Some(format!(
                "names a {} item of the written libraries, for which only a tool: row that reconciliation explains may stand",
                check
            ))
        }
        Key::Reltol(arc) => {
            let Some((flagged, report)) = &facts.reltol else {
                return Some("no drift report of the reltol study is given".to_string());
            };
            match flagged.get(arc) {
                None => Some(format!("{} does not flag the arc", report)),
                Some(pct) if !carries_percent(&row.reason, pct.abs()) => {
                    Some(format!("the reason must give the largest move, {:.2} % ({})", pct, report))
                }
                Some(_) => None,
            }
        }
        Key::CornerPresent(corner) => {
            let (medians, listed) = facts.medians.get(corner)?;
            if medians.passes() {
                return Some(format!(
                    "the corner's medians pass ({}, {}), so its library must be signed off",
                    medians.words(),
                    listed
                ));
            }
            (!carries_medians(&row.reason, medians)).then(|| {
                format!(
                    "the corner's medians fail, and the reason must give both as numbers with % ({}, {})",
                    medians.words(),
                    listed
                )
            })
        }
        Key::LeftOut(arc) => {
            let mut faults = Vec::new();
            if facts.written.holds(arc) {
                faults.push("the written library still holds the arc".to_string());
            }
            if !facts.missed.contains_key(arc) {
                faults.push("no misses CSV lists the arc".to_string());
            }
            if !carries_error(&row.reason) {
                faults.push("the reason gives no measured error (a number with % or ps)".to_string());
            }
            (!faults.is_empty()).then(|| faults.join("; "))
        }
    }
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Gated {
    pub rows: usize,
    pub kinds: BTreeMap<String, usize>,
    pub failures: Vec<String>,
}

impl Gated {
    pub fn summary(&self, file: &Path) -> String {
        let kinds: Vec<String> = self.kinds.iter().map(|(kind, count)| format!("{} {}", kind, count)).collect();
        format!(
            "{}: {} rows ({}), {} failing",
            file.display(),
            self.rows,
            if kinds.is_empty() { "none".to_string() } else { kinds.join(", ") },
            self.failures.len()
        )
    }
}

pub fn gate_text(text: &str, file: &Path, facts: &Facts) -> Gated {
    let mut gated = Gated::default();
    let mut seen: BTreeMap<String, usize> = BTreeMap::new();
    let mut covered = BTreeSet::new();
    let mut present = BTreeSet::new();
    let mut moved = BTreeSet::new();
    for row in rows(text) {
        gated.rows += 1;
        let at = format!("{}:{}: {}", file.display(), row.line, row.key);
        let parsed = key(&row.key);
        let kind = parsed.as_ref().map_or("garbled".to_string(), |(_, kind)| kind.clone());
        *gated.kinds.entry(kind).or_default() += 1;
        match &parsed {
            Ok((Key::LeftOut(arc), _)) => {
                covered.insert(arc.clone());
            }
            Ok((Key::CornerPresent(corner), _)) => {
                present.insert(corner.clone());
            }
            Ok((Key::Reltol(arc), _)) => {
                moved.insert(arc.clone());
            }
            _ => {}
        }

        if let Some(first) = seen.insert(row.key.clone(), row.line) {
            gated.failures.push(format!("{}: given again, first on line {}", at, first));
        }
        if row.reason.is_empty() {
            gated.failures.push(format!("{}: no reason", at));
            continue;
        }
        match parsed {
            Err(message) => gated.failures.push(format!("{}: garbled key: {}", at, message)),
            Ok((key, _)) => {
                if let Some(message) = judge(&row, &key, facts) {
                    gated.failures.push(format!("{}: {}", at, message));
                }
            }
        }
    }
    for (arc, listed) in &facts.missed {
        if !covered.contains(arc) {
            gated.failures.push(format!(
                "{}: {} {} {} {} misses, and {} has no row {}",
                listed,
                arc.cell,
                arc.corner,
                arc.kind.name(),
                arc.edge,
                file.display(),
                left_out_key(arc)
            ));
        }
    }
    if let Some((flagged, report)) = &facts.reltol {
        for (arc, pct) in flagged {
            if !moved.contains(arc) {
                gated.failures.push(format!(
                    "{}: {} moves by up to {:.2} %, and {} has no row zd:reltol:{}",
                    report,
                    arc,
                    pct,
                    file.display(),
                    arc
                ));
            }
        }
    }
    for (corner, (medians, listed)) in &facts.medians {
        if !medians.passes() && !present.contains(corner) {
            gated.failures.push(format!(
                "{}: corner {} fails its medians ({}), and {} has no row NAME:liberty:{}/present that gives them",
                listed,
                corner,
                medians.words(),
                file.display(),
                corner
            ));
        }
    }
    gated
}

/// Reads every file, so that one that cannot be read fails the gate before any row is judged.
pub fn facts(
    libraries: &[PathBuf],
    misses: &[PathBuf],
    reconciled: &[PathBuf],
    medians: Option<&Path>,
    reltol: Option<&Path>,
) -> Result<Facts, String> {
    let mut facts = Facts::default();
    let mut errors = Vec::new();
    if libraries.is_empty() {
        errors.push("no written library is given".to_string());
    }
    for path in libraries {
        match reader::read(path).map_err(|error| error.to_string()).and_then(|library| facts.written.add(&library)) {
            Ok(()) => {}
            Err(message) => errors.push(format!("{}: {}", path.display(), message)),
        }
    }
    let read =
        |path: &Path| fs::read_to_string(path).map_err(|error| format!("{}: cannot read: {}", path.display(), error));
    for path in misses {
        match read(path).and_then(|text| misses::read(&text, path)) {
            Ok(arcs) => {
                for (arc, line) in arcs {
                    facts.missed.entry(arc).or_insert_with(|| format!("{}:{}", path.display(), line));
                }
            }
            Err(message) => errors.push(message),
        }
    }
    for path in reconciled {
        match read(path).and_then(|text| reconcile::read_rows(&text, path)) {
            Ok(rows) => {
                facts.explained.extend(rows.into_iter().filter(|(_, explained)| *explained).map(|(row, _)| row.item))
            }
            Err(message) => errors.push(message),
        }
    }
    if let Some(path) = medians {
        match read(path).and_then(|text| medians::read(&text, path)) {
            Ok(list) => {
                for (corner, line) in list {
                    facts.medians.insert(corner.corner.clone(), (corner, format!("{}:{}", path.display(), line)));
                }
            }
            Err(message) => errors.push(message),
        }
    }
    if let Some(path) = reltol {
        match read(path).and_then(|text| drift::report::flagged_arcs(&text, path)) {
            Ok(flagged) => {
                facts.reltol = Some((
                    flagged.into_iter().map(|(arc, moved)| (arc, moved.change_pct)).collect(),
                    path.display().to_string(),
                ))
            }
            Err(message) => errors.push(message),
        }
    }
    if errors.is_empty() {
        Ok(facts)
    } else {
        Err(errors.join("\n"))
    }
}

/// The summary when every row passes; otherwise a line for each failure and the summary.
pub fn gate(
    pending: &Path,
    libraries: &[PathBuf],
    misses: &[PathBuf],
    reconciled: &[PathBuf],
    medians: Option<&Path>,
    reltol: Option<&Path>,
) -> Result<String, String> {
    let text = fs::read_to_string(pending).map_err(|error| format!("{}: cannot read: {}", pending.display(), error));
    let (text, facts) = match (text, facts(libraries, misses, reconciled, medians, reltol)) {
        (Ok(text), Ok(facts)) => (text, facts),
        (text, facts) => {
            return Err([text.err(), facts.err()].into_iter().flatten().collect::<Vec<String>>().join("\n"))
        }
    };
    let gated = gate_text(&text, pending, &facts);
    let summary = gated.summary(pending);
    if gated.failures.is_empty() {
        Ok(summary)
    } else {
        Err(format!("{}\n{}", gated.failures.join("\n"), summary))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pending").join(name)
    }

    const CELL: &str = "sky130_fd_sc_hd__ebufn_2";
    const CORNER: &str = "tt_025C_1v80";
    const EXPLAINED: &str = "sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/TE_B-Z/fall";
    const UNEXPLAINED: &str = "sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/TE_B-Z/fall";

    fn written() -> Written {
        let mut written = Written::default();
        written.add(&reader::read(&case("written.lib")).unwrap()).unwrap();
        written
    }

    fn facts() -> Facts {
        super::facts(&[case("written.lib")], &[case("misses.csv")], &[case("reconciled.csv")], None, None).unwrap()
    }

    /// The failures of a list of rows against the case files.
    fn failures(text: &str) -> Vec<String> {
        gate_text(text, Path::new("pending"), &facts()).failures
    }

    fn passes(line: &str) {
        let found = failures(&format!("{line}\n{}\n", left_out_row()));
        assert!(found.is_empty(), "`{line}` failed: {found:?}");
    }

    fn fails(line: &str, wanted: &str) {
        let found = failures(&format!("{line}\n{}\n", left_out_row()));
        assert_eq!(found.len(), 1, "`{line}`: {found:?}");
        assert!(found[0].contains(wanted), "`{}` lacks `{wanted}`", found[0]);
    }

    fn left_out_row() -> String {
        format!("zd:left_out:{CELL}/{CORNER}/three_state_enable/rise   misses by -5.7 %")
    }

    // rows and keys

    #[test]
    fn rows_skip_comments_and_blank_lines() {
        let found = rows(
            "# note\n\n  # indented note\nkit:liberty:x   not built yet  \nzd:unbuilt:cache\t\tthe cache |\nlonely\n",
        );
        assert_eq!(
            found,
            vec![
                Row { line: 4, key: "kit:liberty:x".to_string(), reason: "not built yet".to_string() },
                Row { line: 5, key: "zd:unbuilt:cache".to_string(), reason: "the cache".to_string() },
                Row { line: 6, key: "lonely".to_string(), reason: String::new() },
            ]
        );
        assert_eq!(rows("kit:liberty:x  # |")[0].reason, "");
    }

    #[test]
    fn keys_sort_into_kinds() {
        let kind = |text: &str| key(text).unwrap().1;
        assert_eq!(kind("kit:liberty:ss_100C_1v60/present"), "liberty");
        assert_eq!(kind("kit-ci:arcs:c/k/delay/A-Z/rise"), "arcs");
        assert_eq!(kind("kit:reference:tt_025C_1v80/plain"), "reference");
        assert_eq!(kind("zd:unbuilt:cache"), "zd:unbuilt");
        assert_eq!(kind("zd:median"), "zd:median");
        assert_eq!(kind("own:arcs:c/k/capacitance/A"), "arcs");
        assert_eq!(key("zd:unseen_points:x").unwrap().0, Key::OwnAccuracy);
        assert_eq!(key("zd:paths").unwrap().0, Key::OwnAccuracy);
        assert_eq!(key("zd:unbuilt:timed_paths").unwrap().0, Key::Other);
        assert_eq!(key("early/kit:sdc:driver/*").unwrap().0, Key::Other);
        assert_eq!(key("kit:*:anything").unwrap().0, Key::Other);
        for whole in ["kit:arcs", "kit:arcs:", "kit:arcs:*", "kit:arcs:**", "*:reference:*"] {
            assert!(matches!(key(whole).unwrap().0, Key::Accuracy { pattern: None, .. }), "{whole}");
        }
        assert_eq!(
            key("kit-ci:liberty:ss_100C_1v60/present").unwrap(),
            (Key::CornerPresent("ss_100C_1v60".to_string()), "liberty".to_string())
        );
        assert_eq!(key(&format!("kit:liberty:{CELL}/ss_100C_1v60/present")).unwrap().0, Key::Other);
        assert_eq!(key("kit:liberty:ss_100C_1v60/absent").unwrap().0, Key::Other);
        match key(&format!("zd:left_out:{CELL}/{CORNER}/combinational/fall")).unwrap().0 {
            Key::LeftOut(arc) => assert_eq!((arc.kind, arc.edge), (ArcKind::Combinational, Edge::Fall)),
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn garbled_keys_fail() {
        for garbled in [
            "kit",
            ":arcs:x",
            "kit:",
            "kit::x",
            "k@t:liberty:x",
            "kit:arc-s:x",
            "kit:arcs:c",
            "kit:arcs:c/k",
            "kit:arcs:c//k/delay/A-Z/rise",
            "kit:arcs:c/k/Delay/A-Z/rise",
            "kit:arcs:c/k/delay/A-Z",
            "kit:arcs:c/k/delay/A-Q/rise",
            "kit:arcs:c/k/delay/A-Z~non/rise",
            "kit:arcs:c/k/delay/A-Z/up",
            "kit:arcs:c/k/delay/A-Z/rise/beside",
            "kit:arcs:c/k/delay/A-Z/rise/between/x",
            "kit:arcs:c/k/delay/A-Z/up/*",
            "kit:arcs:c k/*",
            "kit:reference:plain",
            "kit:reference:/plain",
            "zd:left_out:c/k/three_state_enable",
            "zd:left_out:c/k/three_state_disabled/rise",
            "zd:left_out:c/k/combinational/up",
            "zd:left_out:c/k/combinational/rise/more",
            "zd:left_out:c/*/combinational/rise",
            "zd:left_out",
        ] {
            assert!(key(garbled).is_err(), "`{garbled}` was taken");
        }
    }

    #[test]
    fn patterns_know_only_the_fields_before_a_star() {
        let pattern = arcs_pattern("c/k/delay/A-Z~neg/rise/*").unwrap();
        assert!(!pattern.exact);
        assert_eq!((pattern.cell.as_deref(), pattern.corner.as_deref()), (Some("c"), Some("k")));
        let timing = pattern.timing.unwrap();
        assert_eq!(
            (timing.quantity, timing.related.as_str(), timing.sense.as_deref(), timing.edge),
            (Quantity::Delay, "A", Some("neg"), Edge::Rise)
        );

        let pattern = arcs_pattern("c/k*/delay/A-Z/rise").unwrap();
        assert_eq!((pattern.cell.as_deref(), pattern.corner.as_deref(), pattern.timing), (Some("c"), None, None));
        let pattern = arcs_pattern("*/k/delay/A-Z/rise").unwrap();
        assert_eq!((pattern.cell, pattern.corner), (None, None));
        let pattern = arcs_pattern("c/k/capacitance/A").unwrap();
        assert!(pattern.exact && pattern.timing.is_none());
        assert_eq!(reference_pattern("tt_025C_1v80/plain").unwrap().corner.as_deref(), Some("tt_025C_1v80"));
    }

    #[test]
    fn measured_errors_in_reasons() {
        for carrying in
            ["misses by 4.1 %", "misses by 4.1%", "off by 3 ps", "-2.5 ps at 20 ps", "worst 12%.", "error 7ps"]
        {
            assert!(carries_error(carrying), "`{carrying}`");
        }
        for lacking in ["", "misses", "at tt_025C_1v80", "2 psi", "ps 3", "100 fF", "v80 ps", "4.1 percent", "x4 %"] {
            assert!(!carries_error(lacking), "`{lacking}`");
        }
    }

    // what the libraries hold

    fn exact(item: &str) -> Pattern {
        arcs_pattern(item).unwrap()
    }

    #[test]
    fn absence_of_corner_cell_and_arc() {
        let written = written();
        let item = |rest: &str| exact(&format!("{CELL}/{CORNER}/{rest}"));
        assert_eq!(written.absence(&item("delay/TE_B-Z/fall")), None);
        assert!(written.absence(&item("delay/TE_B-Z/rise")).unwrap().contains("cell_rise"));
        // the input rise arc has a delay table and no transition table
        assert_eq!(written.absence(&item("delay/A-Z/rise")), None);
        assert!(written.absence(&item("slew/A-Z/rise")).unwrap().contains("rise_transition"));
        assert_eq!(written.absence(&item("slew/A-Z/fall")), None);
        assert!(written.absence(&item("delay/B-Z/fall")).is_some());
        // a sense suffix must match the group's sense
        assert_eq!(written.absence(&item("delay/TE_B-Z~neg/fall")), None);
        assert!(written.absence(&item("delay/TE_B-Z~pos/fall")).is_some());
        assert_eq!(written.absence(&item("capacitance/A")), None);

        let absent_cell = exact(&format!("nokit_ebufn_2/{CORNER}/delay/TE_B-Z/fall"));
        assert!(written.absence(&absent_cell).unwrap().contains("cell nokit_ebufn_2"));
        let absent_corner = exact(&format!("{CELL}/ss_100C_1v60/delay/TE_B-Z/fall"));
        assert!(written.absence(&absent_corner).unwrap().contains("corner ss_100C_1v60"));
        assert!(written.absence(&reference_pattern("ss_100C_1v60/plain").unwrap()).is_some());
        assert_eq!(written.absence(&reference_pattern(&format!("{CORNER}/plain")).unwrap()), None);

        // patterns: a known absent field is enough, an unknown one never is
        assert!(written.absence(&arcs_pattern("nokit_ebufn_2/*").unwrap()).is_some());
        assert_eq!(written.absence(&arcs_pattern(&format!("{CELL}/*")).unwrap()), None);
        assert_eq!(written.absence(&arcs_pattern("*/tt_025C_1v80/delay/Q-Z/rise").unwrap()), None);
        assert!(written.absence(&arcs_pattern(&format!("{CELL}/{CORNER}/delay/TE_B-Z/rise/*")).unwrap()).is_some());
    }

    #[test]
    fn held_arcs_need_their_kind_and_edge() {
        let written = written();
        let arc = |kind: ArcKind, edge: Edge| LeftOut {
            cell: CELL.to_string(),
            corner: CORNER.to_string(),
            kind,
            pin: None,
            edge,
        };
        assert!(written.holds(&arc(ArcKind::ThreeStateEnable, Edge::Fall)));
        assert!(!written.holds(&arc(ArcKind::ThreeStateEnable, Edge::Rise)));
        assert!(written.holds(&arc(ArcKind::Combinational, Edge::Rise)));
        assert!(written.holds(&arc(ArcKind::Combinational, Edge::Fall)));
        let other = LeftOut { corner: "ss_100C_1v60".to_string(), ..arc(ArcKind::Combinational, Edge::Rise) };
        assert!(!written.holds(&other));
    }

    #[test]
    fn a_gate_arc_is_held_only_by_the_group_of_its_input() {
        let full = reader::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gates/nand2.lib")).unwrap();
        let arc = |pin: Option<&str>| LeftOut {
            cell: "zd_case_nand2".to_string(),
            corner: CORNER.to_string(),
            kind: ArcKind::Combinational,
            pin: pin.map(str::to_string),
            edge: Edge::Rise,
        };
        for (kept, other) in [("A", "B"), ("B", "A")] {
            let mut library = full.clone();
            let y = library.cells[0].pins.iter_mut().find(|pin| pin.name == "Y").unwrap();
            y.timing.retain(|timing| timing.related_pin == kept);
            let mut written = Written::default();
            written.add(&library).unwrap();
            assert!(written.holds(&arc(Some(kept))), "{kept}");
            assert!(!written.holds(&arc(Some(other))), "{other}");
            assert!(written.holds(&arc(None)));
            assert!(!written.holds(&LeftOut { kind: ArcKind::ThreeStateEnable, ..arc(Some(kept)) }));
        }
    }

    // rule 1: reason and key

    #[test]
    fn a_row_without_reason_fails() {
        passes("kit:liberty:ss_100C_1v60/present   not built yet");
        fails("kit:liberty:ss_100C_1v60/present", "no reason");
        fails("kit:liberty:ss_100C_1v60/present   #", "no reason");
    }

    #[test]
    fn a_garbled_key_fails() {
        passes("zd:unbuilt:cache   the cache is not built");
        fails("zd:unbuilt   ", "no reason");
        fails("unbuilt   the cache is not built", "garbled key");
        fails("kit:arcs:c/k/delay/A-Q/rise   tool: anything", "garbled key");
    }

    #[test]
    fn a_key_given_twice_fails() {
        let found = failures(&format!("zd:unbuilt:cache   one\nzd:unbuilt:cache   two\n{}\n", left_out_row()));
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].contains(": given again, first on line 1"), "{}", found[0]);
    }

    // rule 2: whole accuracy checks

    #[test]
    fn waiving_a_whole_accuracy_check_fails() {
        fails("kit:arcs   tool: the whole check", "waives the whole arcs check");
        fails("kit-ci:reference   the median", "waives the whole reference check");
        fails("kit:arcs:*   tool: every item", "waives the whole arcs check");
        fails("kit:arcs:**   tool: every item", "waives the whole arcs check");
        fails("zd:median   the enable median", "own accuracy checks");
        fails("zd:unseen:held_out   not yet", "own accuracy checks");
        fails("zd:paths_bus   not yet", "own accuracy checks");
        passes("kit:liberty   the whole liberty check is not accuracy");
        passes("zd:unbuilt:median_study   the study is not built");
    }

    // rule 3: one accuracy item

    #[test]
    fn tool_row_passes_only_when_reconciliation_explains_its_item() {
        passes(&format!("kit:arcs:{EXPLAINED}   tool: signoff applies the index as external load"));
        fails(&format!("kit:arcs:{EXPLAINED}   signoff applies the index as external load"), "only a tool: row");
        fails(&format!("kit:arcs:{UNEXPLAINED}   tool: signoff applies the index"), "no reconciled CSV explains");
        let unlisted = format!("{CELL}/{CORNER}/delay/TE_B-Z/fall/between");
        fails(&format!("kit:arcs:{unlisted}   tool: signoff applies the index"), "no reconciled CSV explains");
        fails(&format!("kit:arcs:{EXPLAINED}*   tool: signoff applies the index"), "not a pattern");
        fails(&format!("kit:arcs:{CELL}/*   tool: signoff applies the index"), "not a pattern");
    }

    #[test]
    fn item_of_an_absent_cell_arc_or_corner_passes() {
        passes(&format!("kit:arcs:{CELL}/{CORNER}/delay/TE_B-Z/rise   the arc is left out"));
        fails(&format!("kit:arcs:{CELL}/{CORNER}/delay/TE_B-Z/fall   the arc is left out"), "only a tool: row");
        passes(&format!("kit:arcs:{CELL}/{CORNER}/slew/A-Z/rise   no rise transition is written"));
        fails(&format!("kit:arcs:{CELL}/{CORNER}/delay/A-Z/rise   no rise transition is written"), "only a tool: row");
        passes(&format!("kit:arcs:nokit_ebufn_2/{CORNER}/delay/A-Z/rise   the cell is not written"));
        passes(&format!("kit:arcs:{CELL}/ss_100C_1v60/delay/A-Z/rise   the corner is not written"));
        passes("kit:arcs:nokit_ebufn_2/*   the cell is not written");
        fails(&format!("kit:arcs:{CELL}/*   the cell is written"), "only a tool: row");
        passes("kit:reference:ss_100C_1v60/plain   the corner is not written");
        fails(&format!("kit:reference:{CORNER}/plain   the median is high"), "reference item");
        fails(&format!("kit:reference:{CORNER}/plain   tool: the median is high"), "no reconciled CSV explains");
    }

    #[test]
    fn tool_row_of_an_absent_item_still_needs_reconciliation() {
        let absent = format!("{CELL}/{CORNER}/delay/TE_B-Z/rise");
        passes(&format!("kit:arcs:{absent}   the arc is left out"));
        fails(
            &format!("kit:arcs:{absent}   tool: signoff applies the index"),
            &format!("no reconciled CSV explains {absent}"),
        );
        fails(
            &format!("kit:arcs:{CELL}/ss_100C_1v60/delay/A-Z/rise   tool: the corner is not written"),
            "no reconciled CSV explains",
        );
        fails("kit:arcs:nokit_ebufn_2/*   tool: the cell is not written", "not a pattern");
        fails("kit:reference:ss_100C_1v60/plain   tool: the corner is not written", "no reconciled CSV explains");

        // the same row passes once a reconciled CSV explains the item
        let mut facts = facts();
        facts.explained.insert(absent.clone());
        let gated = gate_text(
            &format!("kit:arcs:{absent}   tool: signoff applies the index\n{}\n", left_out_row()),
            Path::new("pending"),
            &facts,
        );
        assert!(gated.failures.is_empty(), "{:?}", gated.failures);
    }

    // rule 4: left-out arcs

    #[test]
    fn left_out_row_passes_for_an_absent_listed_measured_arc() {
        assert!(failures(&format!("{}\n", left_out_row())).is_empty());
        let row =
            |kind: &str, edge: &str, reason: &str| format!("zd:left_out:{CELL}/{CORNER}/{kind}/{edge}   {reason}");
        // the same row without a number, and for an arc that the library holds
        let found = failures(&format!("{}\n", row("three_state_enable", "rise", "misses")));
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].contains("no measured error"), "{}", found[0]);
        let found = failures(&format!("{}\n{}\n", left_out_row(), row("three_state_enable", "fall", "misses by 6 %")));
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].contains("still holds the arc") && found[0].contains("no misses CSV"), "{}", found[0]);
    }

    #[test]
    fn left_out_row_fails_when_no_misses_csv_lists_the_arc() {
        let row = format!("zd:left_out:nokit_ebufn_2/{CORNER}/three_state_enable/rise   misses by 6 %");
        let found = failures(&format!("{}\n{row}\n", left_out_row()));
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].contains("no misses CSV lists the arc") && !found[0].contains("still holds"), "{}", found[0]);
    }

    // rule 5: misses without a row

    #[test]
    fn a_listed_miss_needs_its_row() {
        let found = failures("zd:unbuilt:cache   not built\n");
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].contains("misses.csv:2:") && found[0].contains(&left_out_row()[..60]), "{}", found[0]);

        let mut facts = facts();
        let other = LeftOut {
            cell: CELL.to_string(),
            corner: CORNER.to_string(),
            kind: ArcKind::Combinational,
            pin: None,
            edge: Edge::Fall,
        };
        facts.missed.insert(other.clone(), "other.csv:2".to_string());
        let gated = gate_text(&format!("{}\n", left_out_row()), Path::new("pending"), &facts);
        assert_eq!(gated.failures.len(), 1, "{:?}", gated.failures);
        assert!(
            gated.failures[0].starts_with("other.csv:2: ") && gated.failures[0].ends_with(&left_out_key(&other)),
            "{}",
            gated.failures[0]
        );
    }

    #[test]
    fn misses_csv_lists_each_arc_once() {
        let text = std::fs::read_to_string(case("misses.csv")).unwrap();
        let arcs = misses::read(&text, Path::new("misses.csv")).unwrap();
        assert_eq!(arcs.len(), 1);
        assert_eq!(left_out_key(&arcs[0].0), left_out_row().split_whitespace().next().unwrap());
        assert_eq!(arcs[0].1, 2);
        assert!(misses::read(&format!("{}\n", misses::HEADER), Path::new("none.csv")).unwrap().is_empty());
    }

    #[test]
    fn removed_csv_of_prune_reads_as_a_misses_csv() {
        let removed = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/prune/removed.csv");
        let facts =
            super::facts(&[case("written.lib")], &[case("misses.csv"), removed], &[case("reconciled.csv")], None, None)
                .unwrap();
        let arc = LeftOut {
            cell: "sky130_fd_sc_hd__einvp_1".to_string(),
            corner: CORNER.to_string(),
            kind: ArcKind::ThreeStateEnable,
            pin: None,
            edge: Edge::Rise,
        };
        assert!(facts.missed[&arc].ends_with("prune/removed.csv:2"), "{}", facts.missed[&arc]);

        let row = format!("{}   signoff's arcs check: the delay misses by +31.129 % at the bend", left_out_key(&arc));
        let gated = gate_text(&format!("{}\n{row}\n", left_out_row()), Path::new("pending"), &facts);
        assert!(gated.failures.is_empty(), "{:?}", gated.failures);
        let gated = gate_text(&format!("{}\n", left_out_row()), Path::new("pending"), &facts);
        assert_eq!(gated.failures.len(), 1, "{:?}", gated.failures);
        assert!(
            gated.failures[0].contains("removed.csv:2: ") && gated.failures[0].ends_with(&left_out_key(&arc)),
            "{}",
            gated.failures[0]
        );
    }

    // rule 6: medians of the corners

    fn with_medians() -> Facts {
        super::facts(
            &[case("written.lib")],
            &[case("misses.csv")],
            &[case("reconciled.csv")],
            Some(&case("medians.csv")),
            None,
        )
        .unwrap()
    }

    /// Failures of the rows against the case files and medians.csv; ss_100C_1v60 and ff_n40C_1v95 need rows.
    fn judged(rows: &[&str]) -> Vec<String> {
        let mut text = format!("{}\n", left_out_row());
        for row in rows {
            text.push_str(row);
            text.push('\n');
        }
        gate_text(&text, Path::new("pending"), &with_medians()).failures
    }

    const SLOW: &str =
        "kit:liberty:ss_100C_1v60/present   left out: enable-only median 27.41 %, overall 14.2 % from the kit";
    const FAST: &str = "kit:liberty:ff_n40C_1v95/present   left out: overall median 25 % against the kit";

    #[test]
    fn present_row_of_a_passing_corner_fails() {
        assert!(judged(&[SLOW, FAST]).is_empty());
        let found = judged(&[SLOW, FAST, "kit:liberty:tt_025C_1v80/present   not signed off yet"]);
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(
            found[0].starts_with("pending:4: kit:liberty:tt_025C_1v80/present: the corner's medians pass"),
            "{}",
            found[0]
        );
        assert!(
            found[0].contains("so its library must be signed off") && found[0].contains("medians.csv:2"),
            "{}",
            found[0]
        );
        // rows for a corner without medians, and for one cell of a passing corner, are not judged here
        assert!(judged(&[SLOW, FAST, "kit:liberty:sf_025C_1v80/present   not built yet"]).is_empty());
        assert!(judged(&[SLOW, FAST, &format!("kit:liberty:{CELL}/tt_025C_1v80/present   not built yet")]).is_empty());
    }

    #[test]
    fn failing_corner_needs_a_row_that_gives_both_medians() {
        let found = judged(&[FAST]);
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].contains("pending/medians.csv:3: corner ss_100C_1v60 fails its medians"), "{}", found[0]);
        assert!(
            found[0].contains("enable-only 27.413 %, overall 14.200 %")
                && found[0].ends_with("no row NAME:liberty:ss_100C_1v60/present that gives them"),
            "{}",
            found[0]
        );

        let slow = |reason: &str| judged(&[FAST, &format!("kit-ci:liberty:ss_100C_1v60/present   {reason}")]);
        assert!(slow("medians 27.41 % and 14.2 %").is_empty());
        assert!(slow("medians 27.4 % and 14 %").is_empty());
        assert!(slow("medians 27.413% and 14.200%").is_empty());
        // just past the rounding of each number
        for reason in [
            "medians 27.42 % and 14.2 %",
            "medians 27.5 % and 14.2 %",
            "medians 27.41 % and 14.3 %",
            "medians 27.41 % and 15 %",
        ] {
            let found = slow(reason);
            assert_eq!(found.len(), 1, "`{reason}`: {found:?}");
            assert!(found[0].contains("the reason must give both as numbers with %"), "{}", found[0]);
        }
        assert_eq!(slow("enable-only median 27.41 %").len(), 1);
        assert_eq!(slow("medians 27.41 and 14.2").len(), 1);
        assert_eq!(slow("medians 27.41 ps and 14.2 ps").len(), 1);

        // a corner with no enable row needs only its overall median
        let fast = |reason: &str| judged(&[SLOW, &format!("kit:liberty:ff_n40C_1v95/present   {reason}")]);
        assert!(fast("overall 25.001 %").is_empty());
        assert_eq!(fast("overall 25.01 %").len(), 1);
    }

    #[test]
    fn percentages_round_at_their_own_decimals() {
        assert!(carries_percent("27 %", 27.413));
        assert!(!carries_percent("28 %", 27.413));
        assert!(carries_percent("27.41%", 27.413));
        assert!(!carries_percent("27.42%", 27.413));
        assert!(!carries_percent("27.41 ps", 27.413));
        assert!(!carries_percent("v27.41 %", 27.413));
        let measures = measures("-5.70 % at 20 ps, 4.15 fF");
        assert_eq!(
            measures,
            vec![Measure { value: 5.7, decimals: 2, unit: "%" }, Measure { value: 20.0, decimals: 0, unit: "ps" }]
        );
    }

    #[test]
    fn unreadable_medians_fail() {
        let error = super::facts(&[case("written.lib")], &[], &[], Some(&case("absent.csv")), None).unwrap_err();
        assert!(error.contains("absent.csv: cannot read"), "{error}");
        let error = super::facts(&[case("written.lib")], &[], &[], Some(&case("misses.csv")), None).unwrap_err();
        assert!(error.contains("misses.csv:1: header"), "{error}");
    }

    // rule 7: files

    #[test]
    fn a_file_that_cannot_be_read_fails() {
        let absent = case("absent.csv");
        let error = super::facts(&[case("written.lib")], std::slice::from_ref(&absent), &[], None, None).unwrap_err();
        assert!(error.contains("absent.csv: cannot read"), "{error}");
        let error = super::facts(&[case("written.lib")], &[], &[absent], None, None).unwrap_err();
        assert!(error.contains("absent.csv: cannot read"), "{error}");
        let error = super::facts(&[case("absent.lib")], &[], &[], None, None).unwrap_err();
        assert!(error.contains("absent.lib"), "{error}");
        let error = super::facts(&[], &[], &[], None, None).unwrap_err();
        assert!(error.contains("no written library"), "{error}");
        // a CSV of the wrong kind is garbled
        let error = super::facts(&[case("written.lib")], &[case("reconciled.csv")], &[case("misses.csv")], None, None)
            .unwrap_err();
        assert!(error.contains("misses.csv:1: header") && error.contains("reconciled.csv:1: header"), "{error}");
        let error =
            gate(&case("absent.pending"), &[case("written.lib")], &[case("misses.csv")], &[], None, None).unwrap_err();
        assert!(error.contains("absent.pending: cannot read"), "{error}");
    }

    // the whole gate

    #[test]
    fn case_list_passes_with_a_summary_by_kind() {
        let summary = gate(
            &case("good.pending"),
            &[case("written.lib")],
            &[case("misses.csv")],
            &[case("reconciled.csv")],
            None,
            None,
        )
        .unwrap();
        assert!(
            summary.ends_with(
                "good.pending: 6 rows (arcs 2, liberty 1, reference 1, zd:left_out 1, zd:unbuilt 1), 0 failing"
            ),
            "{summary}"
        );

        // without the reconciled CSV its tool: row fails, and without the misses CSV the left-out row does
        let error = gate(&case("good.pending"), &[case("written.lib")], &[], &[], None, None).unwrap_err();
        let lines: Vec<&str> = error.lines().collect();
        assert_eq!(lines.len(), 3, "{error}");
        assert!(lines[0].contains("good.pending:5: zd:left_out") && lines[0].contains("no misses CSV"), "{error}");
        assert!(
            lines[1].contains("good.pending:6: kit:arcs") && lines[1].contains("no reconciled CSV explains"),
            "{error}"
        );
        assert!(
            lines[2].ends_with("6 rows (arcs 2, liberty 1, reference 1, zd:left_out 1, zd:unbuilt 1), 2 failing"),
            "{error}"
        );
    }

    #[test]
    fn garbled_rows_count_as_garbled() {
        let gated = gate_text("kit\tnot built\n", Path::new("pending"), &Facts::default());
        assert_eq!(gated.kinds.get("garbled"), Some(&1));
        assert_eq!(gated.failures.len(), 1);
        let empty = gate_text("# nothing\n", Path::new("pending"), &Facts::default());
        assert_eq!(empty.summary(Path::new("pending")), "pending: 0 rows (none), 0 failing");
    }

    fn reltol_facts(flagged: &[(&str, f64)]) -> Facts {
        let mut facts = facts();
        facts.reltol =
            Some((flagged.iter().map(|(arc, pct)| (arc.to_string(), *pct)).collect(), "drift.csv".to_string()));
        facts
    }

    #[test]
    fn reltol_rows_stand_for_exactly_the_flagged_arcs_with_their_figure() {
        let arc = format!("{CELL}/{CORNER}/three_state_disable/rise");
        let other = format!("{CELL}/{CORNER}/combinational/fall");
        let row = |arc: &str, reason: &str| format!("zd:reltol:{arc}   {reason}\n{}\n", left_out_row());
        let gate = |text: &str, facts: &Facts| gate_text(text, Path::new("pending"), facts).failures;
        let facts = reltol_facts(&[(&arc, -1.234)]);
        assert!(gate(&row(&arc, "moves by up to -1.23 % (-0.61 ps)"), &facts).is_empty());
        let wrong = gate(&row(&arc, "moves by up to -1.25 %"), &facts);
        assert!(wrong.len() == 1 && wrong[0].contains("largest move"), "{wrong:?}");
        let unflagged = gate(&row(&other, "moves by up to 1.23 %"), &facts);
        assert!(
            unflagged.iter().any(|failure| failure.contains("does not flag"))
                && unflagged.iter().any(|failure| failure.contains("has no row zd:reltol")),
            "{unflagged:?}"
        );
        let missing = gate(&format!("{}\n", left_out_row()), &reltol_facts(&[(&arc, 2.0), (&other, -3.0)]));
        assert_eq!(missing.len(), 2, "{missing:?}");
        let unread = gate(
            &row(&arc, "moves by up to -1.23 %"),
            &super::facts(&[case("written.lib")], &[case("misses.csv")], &[case("reconciled.csv")], None, None)
                .unwrap(),
        );
        assert!(unread.len() == 1 && unread[0].contains("no drift report"), "{unread:?}");
        let garbled = gate(&row(&format!("{CELL}/{CORNER}/three_state_disable"), "moves by 1 %"), &facts);
        assert!(garbled.iter().any(|failure| failure.contains("garbled key")), "{garbled:?}");
    }
}
