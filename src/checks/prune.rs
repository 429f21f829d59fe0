use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::characterise::misses;
use crate::checks::reconcile::{self, Failed, ItemName, Row};
use crate::common::GATE_OUTPUT;
use crate::common::{ArcKind, Edge};
use crate::liberty::reader::{self, Library, Timing};

const TABLES: [&str; 4] = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];

// items

/// A failed item of the report that reconciliation does not explain, with its reconciled row.
#[derive(Debug, Clone, PartialEq)]
pub struct Unexplained {
    pub failed: Failed,
    pub row: Row,
}

fn same_figure(listed: f64, reported: f64) -> bool {
    (listed - reconcile::rounded(reported)).abs() <= 1e-6
}

/// The failed items that the reconciled CSV lists as not explained. The CSV must list exactly the
/// report's failed items, so that a CSV of another report is refused.
pub fn unexplained(failed: &[Failed], rows: &[(Row, bool)], file: &Path) -> Result<Vec<Unexplained>, String> {
    let mut errors = Vec::new();
    let mut listed: BTreeMap<&str, (&Row, bool)> = BTreeMap::new();
    for (row, explained) in rows {
        if listed.insert(row.item.as_str(), (row, *explained)).is_some() {
            errors.push(format!("{}: item {} is listed twice", file.display(), row.item));
        }
    }

    let mut found = Vec::new();
    for item in failed {
        match listed.remove(item.item.as_str()) {
            None => errors.push(format!(
                "{}: item {} of the report is not listed, so reconcile was not run on this report",
                file.display(),
                item.item
            )),
            Some((row, _)) if !same_figure(row.table_ps, item.table_ps) => errors.push(format!(
                "{}: item {} has table_ps {} where the report gives {}",
                file.display(),
                item.item,
                row.table_ps,
                item.table_ps
            )),
            Some((_, true)) => {}
            Some((row, false)) => found.push(Unexplained { failed: item.clone(), row: row.clone() }),
        }
    }
    for item in listed.keys() {
        errors.push(format!("{}: item {} is no failed delay or slew item of the report", file.display(), item));
    }
    if errors.is_empty() {
        Ok(found)
    } else {
        Err(errors.join("\n"))
    }
}

// errors

/// Percent by which the table lies above a measured figure, the sign convention of the misses CSV.
pub fn error_pct(table: f64, measured: f64) -> f64 {
    (table - measured) / measured.abs() * 100.0
}

/// Signoff's error against the end of its range nearer to the table, which is the end its check failed on.
pub fn signoff_error_pct(failed: &Failed) -> f64 {
    error_pct(failed.table_ps, reconcile::nearer_end(failed.signoff_ps, failed.table_ps))
}

pub fn own_error_pct(row: &Row) -> f64 {
    error_pct(row.table_ps, row.ours_project_ps)
}

pub fn larger(first: f64, second: f64) -> f64 {
    if second.abs() > first.abs() {
        second
    } else {
        first
    }
}

// libraries

struct Given {
    path: PathBuf,
    text: String,
    library: Library,
    corner: String,
}

fn read_given(path: &Path, digests: &[String]) -> Result<Given, String> {
    let bytes = fs::read(path).map_err(|error| format!("{}: cannot read: {}", path.display(), error))?;
    let digest = crate::common::sha256(&bytes);
    if !digests.contains(&digest) {
        return Err(format!(
            "{}: signoff's report lists no input with this library's sha256 {}",
            path.display(),
            digest
        ));
    }
    let text = String::from_utf8(bytes).map_err(|_| format!("{}: text is not valid UTF-8", path.display()))?;
    let library = reader::parse(&text, path).map_err(|error| error.to_string())?;
    let corner = library.conditions().map_err(|message| format!("{}: {}", path.display(), message))?.name.clone();
    Ok(Given { path: path.to_path_buf(), text, library, corner })
}

fn read_libraries(paths: &[PathBuf], digests: &[String]) -> Result<BTreeMap<String, Given>, String> {
    if paths.is_empty() {
        return Err("no library given".to_string());
    }
    let mut given = BTreeMap::new();
    for path in paths {
        let library = read_given(path, digests)?;
        let corner = library.corner.clone();
        if given.insert(corner.clone(), library).is_some() {
            return Err(format!("two libraries are given for corner {}", corner));
        }
    }
    Ok(given)
}

// arcs to remove

/// A Z timing group by its place in the library structure.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Place {
    pub cell: usize,
    pub pin: usize,
    pub timing: usize,
}

fn sense_fits(timing: &Timing, sense: &Option<String>) -> bool {
    sense
        .as_ref()
        .is_none_or(|sense| timing.timing_sense.as_deref().is_some_and(|given| given.starts_with(sense.as_str())))
}

fn table_of(timing: &Timing, name: &str) -> bool {
    match name {
        "cell_rise" => timing.cell_rise.is_some(),
        "cell_fall" => timing.cell_fall.is_some(),
        "rise_transition" => timing.rise_transition.is_some(),
        "fall_transition" => timing.fall_transition.is_some(),
        _ => false,
    }
}

fn edge_tables(edge: Edge) -> [&'static str; 2] {
    match edge {
        Edge::Rise => ["cell_rise", "rise_transition"],
        Edge::Fall => ["cell_fall", "fall_transition"],
    }
}

/// The timing group of Z or a gate's Y that an item names, by related pin and, where the item carries one, sense.
pub fn place_of(library: &Library, name: &ItemName) -> Result<Place, String> {
    let cell = library
        .cells
        .iter()
        .position(|cell| cell.name == name.cell)
        .ok_or_else(|| format!("library {} has no cell {}", library.name, name.cell))?;
    let pins = &library.cells[cell].pins;
    let output = &name.output;
    let pin = pins
        .iter()
        .position(|pin| &pin.name == output)
        .ok_or_else(|| format!("cell {} has no pin {}", name.cell, output))?;
    let groups: Vec<usize> = pins[pin]
        .timing
        .iter()
        .enumerate()
        .filter(|(_, timing)| timing.related_pin == name.related && sense_fits(timing, &name.sense))
        .map(|(index, _)| index)
        .collect();
    let timing = match groups.as_slice() {
        [one] => *one,
        [] => return Err(format!("{} of {} has no timing group from {}", output, name.cell, name.related)),
        _ => {
            return Err(format!(
                "{} of {} has {} timing groups from {}, and the item tells no sense",
                output,
                name.cell,
                groups.len(),
                name.related
            ))
        }
    };
    let group = &pins[pin].timing[timing];
    if !edge_tables(name.edge).iter().any(|table| table_of(group, table)) {
        return Err(format!(
            "the timing group from {} of {} holds no {} table, so the report does not fit this library",
            name.related, name.cell, name.edge
        ));
    }
    Ok(Place { cell, pin, timing })
}

/// One item to remove, with the arc it removes.
#[derive(Debug, Clone, PartialEq)]
pub struct Removal {
    pub item: Unexplained,
    pub corner: String,
    pub place: Place,
    pub kind: ArcKind,
    pub error_pct: f64,
}

fn removal(item: &Unexplained, given: &Given) -> Result<Removal, String> {
    let name = &item.failed.name;
    let fail = |message: String| format!("{}: item {}: {}", given.path.display(), item.failed.item, message);
    let place = place_of(&given.library, name).map_err(fail)?;
    let timing = &given.library.cells[place.cell].pins[place.pin].timing[place.timing];
    let kind = reader::arc_kind(timing.timing_type.as_deref()).map_err(fail)?;
    let error_pct = larger(signoff_error_pct(&item.failed), own_error_pct(&item.row));
    if !error_pct.is_finite() {
        return Err(fail("its error is not a number (a figure of zero)".to_string()));
    }
    Ok(Removal { item: item.clone(), corner: given.corner.clone(), place, kind, error_pct })
}

/// The edges to remove from each timing group, by place.
pub type Cuts = BTreeMap<Place, BTreeSet<Edge>>;

pub fn cuts(removals: &[&Removal]) -> Cuts {
    let mut cuts = Cuts::new();
    for removal in removals {
        cuts.entry(removal.place).or_default().insert(removal.item.failed.name.edge);
    }
    cuts
}

fn clear(timing: &mut Timing, edge: Edge) {
    match edge {
        Edge::Rise => {
            timing.cell_rise = None;
            timing.rise_transition = None;
        }
        Edge::Fall => {
            timing.cell_fall = None;
            timing.fall_transition = None;
        }
    }
}

fn empty(timing: &Timing) -> bool {
    TABLES.iter().all(|table| !table_of(timing, table))
}

/// The library less the removed tables, and less the timing groups left with no table.
pub fn less(library: &Library, cuts: &Cuts) -> Library {
    let mut expected = library.clone();
    // from the last place back, so that a removed group leaves the earlier places valid
    for (place, edges) in cuts.iter().rev() {
        let timings = &mut expected.cells[place.cell].pins[place.pin].timing;
        for &edge in edges {
            clear(&mut timings[place.timing], edge);
        }
        if empty(&timings[place.timing]) {
            timings.remove(place.timing);
        }
    }
    expected
}

// liberty text

/// A group of the Liberty text, with the bytes from the start of its name to its closing brace.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub name: String,
    /// text in the parentheses, unquoted
    pub argument: String,
    /// `name : value ;` attributes, values unquoted
    pub attributes: Vec<(String, String)>,
    pub groups: Vec<Group>,
    pub start: usize,
    pub end: usize,
}

impl Group {
    pub fn attribute(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find(|(key, _)| key == name).map(|(_, value)| value.as_str())
    }
}

fn line_at(text: &str, at: usize) -> usize {
    text[..at].matches('\n').count() + 1
}

fn identifier(text: &str) -> bool {
    !text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '.')
}

fn unquoted(text: &str) -> String {
    let text = text.trim();
    text.strip_prefix('"').and_then(|inner| inner.strip_suffix('"')).unwrap_or(text).to_string()
}

/// The byte of the quote that closes the string opened at `open`, which must close on its line.
fn closing_quote(bytes: &[u8], open: usize) -> Option<usize> {
    let mut at = open + 1;
    while at < bytes.len() {
        match bytes[at] {
            b'\\' => at += 1,
            b'"' => return Some(at),
            b'\n' | b'\r' => return None,
            _ => {}
        }
        at += 1;
    }
    None
}

fn opened(text: &str, start: usize, brace: usize) -> Result<Group, String> {
    let head = text[start..brace].trim_end();
    let garbled = || format!("line {}: `{}` is not NAME (ARGUMENT) before `{{`", line_at(text, start), head);
    let (name, rest) = head.split_once('(').ok_or_else(garbled)?;
    let argument = rest.strip_suffix(')').ok_or_else(garbled)?;
    if !identifier(name.trim_end()) {
        return Err(garbled());
    }
    Ok(Group {
        name: name.trim_end().to_string(),
        argument: unquoted(argument),
        attributes: Vec::new(),
        groups: Vec::new(),
        start,
        end: brace,
    })
}

fn simple(statement: &str) -> Option<(String, String)> {
    let (name, value) = statement.split_once(':')?;
    identifier(name.trim()).then(|| (name.trim().to_string(), unquoted(value)))
}

/// The groups of a Liberty text. Braces count only outside quoted strings and comments.
pub fn scan(text: &str) -> Result<Vec<Group>, String> {
    let bytes = text.as_bytes();
    let fail = |at: usize, message: String| format!("line {}: {}", line_at(text, at), message);
    let mut open: Vec<Group> = Vec::new();
    let mut top: Vec<Group> = Vec::new();
    // first byte of the statement under way
    let mut start: Option<usize> = None;
    let mut at = 0;
    while at < bytes.len() {
        if bytes[at..].starts_with(b"/*") {
            let close = bytes[at + 2..].windows(2).position(|pair| pair == b"*/");
            at += close.ok_or_else(|| fail(at, "comment is not closed".to_string()))? + 4;
            continue;
        }
        if bytes[at..].starts_with(b"//") {
            at += bytes[at..].iter().position(|&byte| byte == b'\n').unwrap_or(bytes.len() - at);
            continue;
        }
        match bytes[at] {
            b'"' => {
                start.get_or_insert(at);
                at =
                    closing_quote(bytes, at).ok_or_else(|| fail(at, "string is not closed on its line".to_string()))?;
            }
            b'{' => {
                let first = start.take().ok_or_else(|| fail(at, "`{` opens a group with no name".to_string()))?;
                open.push(opened(text, first, at)?);
            }
            b';' => {
                if let (Some(first), Some(group)) = (start.take(), open.last_mut()) {
                    group.attributes.extend(simple(&text[first..at]));
                }
            }
            b'}' => {
                if let Some(first) = start.take() {
                    return Err(fail(first, "the statement before `}` has no `;`".to_string()));
                }
                let mut group = open.pop().ok_or_else(|| fail(at, "`}` closes no group".to_string()))?;
                group.end = at + 1;
                match open.last_mut() {
                    Some(parent) => parent.groups.push(group),
                    None => top.push(group),
                }
            }
            byte if byte.is_ascii_whitespace() => {}
            _ => {
                start.get_or_insert(at);
            }
        }
        at += 1;
    }
    if let Some(group) = open.last() {
        return Err(fail(group.start, format!("group {} is not closed", group.name)));
    }
    if let Some(first) = start {
        return Err(fail(first, "the text after the last group has no `;`".to_string()));
    }
    Ok(top)
}

fn only<'g>(found: Vec<&'g Group>, what: &str) -> Result<&'g Group, String> {
    match found.as_slice() {
        [one] => Ok(one),
        [] => Err(format!("the text has no {}", what)),
        _ => Err(format!("the text has {} groups for {}", found.len(), what)),
    }
}

/// The text's timing group that libread read as `timing`, found by its cell, pin and line.
fn timing_group<'g>(
    groups: &'g [Group],
    text: &str,
    cell: &str,
    pin: &str,
    timing: &Timing,
) -> Result<&'g Group, String> {
    let library = only(groups.iter().filter(|group| group.name == "library").collect(), "library group")?;
    let cell_group = only(
        library.groups.iter().filter(|group| group.name == "cell" && group.argument == cell).collect(),
        &format!("cell {}", cell),
    )?;
    let pin_group = only(
        cell_group.groups.iter().filter(|group| group.name == "pin" && group.argument == pin).collect(),
        &format!("pin {} of cell {}", pin, cell),
    )?;
    let found = pin_group.groups.iter().filter(|group| {
        group.name == "timing"
            && line_at(text, group.start) == timing.line
            && group.attribute("related_pin") == Some(timing.related_pin.as_str())
    });
    only(
        found.collect(),
        &format!("timing group from {} on line {} in pin {} of cell {}", timing.related_pin, timing.line, pin, cell),
    )
}

/// The bytes of a group, widened to whole lines where nothing else stands on its first and last line.
fn whole_lines(text: &str, group: &Group) -> (usize, usize) {
    let line_start = text[..group.start].rfind('\n').map_or(0, |at| at + 1);
    let start = if text[line_start..group.start].trim().is_empty() { line_start } else { group.start };
    let line_end = text[group.end..].find('\n').map_or(text.len(), |at| group.end + at + 1);
    let end = if text[group.end..line_end].trim().is_empty() { line_end } else { group.end };
    (start, end)
}

/// The text less the tables of each cut edge, and less each timing group left with no table.
pub fn edit(text: &str, library: &Library, cuts: &Cuts) -> Result<String, String> {
    let groups = scan(text)?;
    let mut spans = Vec::new();
    for (place, edges) in cuts {
        let cell = &library.cells[place.cell];
        let pin = &cell.pins[place.pin];
        let group = timing_group(&groups, text, &cell.name, &pin.name, &pin.timing[place.timing])?;
        let removed: Vec<&str> = edges.iter().flat_map(|&edge| edge_tables(edge)).collect();
        let tables = group.groups.iter().filter(|table| TABLES.contains(&table.name.as_str()));
        if tables.clone().all(|table| removed.contains(&table.name.as_str())) {
            spans.push(whole_lines(text, group));
        } else {
            spans.extend(
                tables.filter(|table| removed.contains(&table.name.as_str())).map(|table| whole_lines(text, table)),
            );
        }
    }

    spans.sort();
    let mut edited = String::with_capacity(text.len());
    let mut at = 0;
    for (start, end) in spans {
        if start < at {
            return Err(format!("line {}: two cuts overlap", line_at(text, start)));
        }
        edited.push_str(&text[at..start]);
        at = end;
    }
    edited.push_str(&text[at..]);
    Ok(edited)
}

// check of the edit

fn unlined(library: &Library) -> Library {
    let mut copy = library.clone();
    for conditions in &mut copy.operating_conditions {
        conditions.line = 0;
    }
    for cell in &mut copy.cells {
        cell.line = 0;
        for pin in &mut cell.pins {
            pin.line = 0;
            for timing in &mut pin.timing {
                timing.line = 0;
            }
        }
    }
    copy
}

/// Whether a library holds exactly the expected structure, line numbers aside.
pub fn same(expected: &Library, found: &Library, file: &Path) -> Result<(), String> {
    let (expected, found) = (unlined(expected), unlined(found));
    if expected == found {
        return Ok(());
    }
    let cell =
        expected.cells.iter().zip(&found.cells).find(|(one, other)| one != other).map(|(cell, _)| cell.name.as_str());
    Err(format!(
        "{}: the edited library does not hold what it held less the removed tables{}",
        file.display(),
        cell.map(|name| format!(" (first difference in cell {})", name)).unwrap_or_default()
    ))
}

/// Writes the edited text beside the library, reads it back, and only then puts it in the library's place.
fn replace(path: &Path, text: &str, expected: &Library) -> Result<(), String> {
    let name = path.file_name().ok_or_else(|| format!("{}: no file name", path.display()))?;
    let scratch = path.with_file_name(format!("{}.prune", name.to_string_lossy()));
    fs::write(&scratch, text).map_err(|error| format!("{}: {}", scratch.display(), error))?;
    let checked =
        reader::read(&scratch).map_err(|error| error.to_string()).and_then(|found| same(expected, &found, path));
    if let Err(message) = checked {
        let _ = fs::remove_file(&scratch);
        return Err(message);
    }
    fs::rename(&scratch, path).map_err(|error| format!("{}: {}", path.display(), error))
}

// output

pub fn removed_csv(removals: &[Removal]) -> String {
    let rows: Vec<misses::Row> = removals
        .iter()
        .map(|removal| {
            let (failed, row) = (&removal.item.failed, &removal.item.row);
            misses::Row {
                cell: &failed.name.cell,
                corner: &removal.corner,
                kind: removal.kind,
                pin: (failed.name.output == GATE_OUTPUT).then_some(failed.name.related.as_str()),
                edge: failed.name.edge,
                quantity: failed.name.quantity,
                transition_ns: row.slew_ps / 1000.0,
                load_pf: row.load_ff / 1000.0,
                table_ps: failed.table_ps,
                probe_ps: row.ours_project_ps,
                error_pct: removal.error_pct,
                source: "signoff",
            }
        })
        .collect();
    misses::csv(&rows)
}

/// One line per removed arc edge: its items and the error of largest magnitude among them.
fn arc_lines(removals: &[Removal], given: &BTreeMap<String, Given>) -> Vec<String> {
    let mut arcs: BTreeMap<(String, Place, Edge), Vec<&Removal>> = BTreeMap::new();
    for removal in removals {
        arcs.entry((removal.corner.clone(), removal.place, removal.item.failed.name.edge)).or_default().push(removal);
    }
    arcs.iter()
        .map(|((corner, place, edge), items)| {
            let cell = &given[corner].library.cells[place.cell];
            let timing = &cell.pins[place.pin].timing[place.timing];
            let worst = items.iter().map(|removal| removal.error_pct).fold(0.0, larger);
            let quantities: BTreeSet<&str> =
                items.iter().map(|removal| removal.item.failed.name.quantity.name()).collect();
            format!(
                "removed {} {} {} from {} {}: {} ({}), worst error {:+.3} %",
                cell.name,
                corner,
                items[0].kind.name(),
                timing.related_pin,
                edge,
                counted(items.len(), "failed item"),
                quantities.into_iter().collect::<Vec<&str>>().join(" and "),
                worst
            )
        })
        .collect()
}

/// The library text with a comment for each removed arc edge before its first cell, as the merge
/// names the arc edges that characterisation left out.
fn with_comments(text: &str, lines: &[String]) -> String {
    let comments: String = lines
        .iter()
        .map(|line| format!("  /* left out after signoff's first pass: {} */\n", line.replace("*/", "* /")))
        .collect();
    match text.find("\n  cell (") {
        Some(at) => format!("{}{}{}", &text[..at + 1], comments, &text[at + 1..]),
        None => text.to_string(),
    }
}

fn counted(count: usize, noun: &str) -> String {
    let (noun, plural) = match noun.strip_suffix('y') {
        Some(stem) if count != 1 => (stem.to_string(), "ies"),
        _ => (noun.to_string(), if count == 1 { "" } else { "s" }),
    };
    format!("{} {}{}", count, noun, plural)
}

fn read_text(path: &Path) -> Result<String, String> {
    fs::read_to_string(path).map_err(|error| format!("{}: cannot read: {}", path.display(), error))
}

/// Removes from the libraries every arc edge of a failed delay or slew item that reconciliation
/// does not explain, and writes the removed items as a misses CSV with source signoff.
pub fn prune(report_path: &Path, reconciled: &Path, library_paths: &[PathBuf], out: &Path) -> Result<String, String> {
    let report = reconcile::parse_report(&read_text(report_path)?, report_path)?;
    let rows = reconcile::read_rows(&read_text(reconciled)?, reconciled)?;
    let items = unexplained(&report.failed, &rows, reconciled)?;
    let given = read_libraries(library_paths, &report.digests)?;

    let mut removals = Vec::new();
    let mut errors = Vec::new();
    for item in &items {
        let corner = &item.failed.name.corner;
        match given.get(corner) {
            None => {
                errors.push(format!("no library of corner {} is given, which item {} needs", corner, item.failed.item))
            }
            Some(library) => match removal(item, library) {
                Ok(found) => removals.push(found),
                Err(message) => errors.push(message),
            },
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }

    // every library is edited and checked before any is written
    let mut edited = Vec::new();
    for library in given.values() {
        let own: Vec<&Removal> = removals.iter().filter(|removal| removal.corner == library.corner).collect();
        if own.is_empty() {
            continue;
        }
        let cuts = cuts(&own);
        let expected = less(&library.library, &cuts);
        let text = edit(&library.text, &library.library, &cuts)
            .map_err(|message| format!("{}: {}", library.path.display(), message))?;
        let text =
            with_comments(&text, &arc_lines(&own.iter().map(|removal| (*removal).clone()).collect::<Vec<_>>(), &given));
        let found = reader::parse(&text, &library.path)
            .map_err(|error| format!("the edited library does not read: {}", error))?;
        same(&expected, &found, &library.path)?;
        edited.push((library, text, expected));
    }
    for (library, text, expected) in &edited {
        replace(&library.path, text, expected)?;
    }
    if let Some(parent) = out.parent() {
        fs::create_dir_all(parent).map_err(|error| format!("{}: {}", parent.display(), error))?;
    }
    fs::write(out, removed_csv(&removals)).map_err(|error| format!("{}: {}", out.display(), error))?;

    let lines = arc_lines(&removals, &given);
    let mut text = String::new();
    for line in &lines {
        let _ = writeln!(text, "{}", line);
    }
    let _ = write!(
        text,
        "{} of {} failed delay and slew items are not explained by the load convention; {} removed from {}; CSV {}",
        items.len(),
        report.failed.len(),
        counted(lines.len(), "arc edge"),
        counted(edited.len(), "library"),
        out.display()
    );
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::misses::LeftOut;
    use crate::checks::pending;

    const BEND: &str = "sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/TE-Z/rise/bend1";
    const EXPLAINED: &str = "sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/A-Z/fall";
    const BEND_ROW: &str = "sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/TE-Z/rise/bend1,100.000000,6.900000,1.400000,95.200000,80.400000,80.000000,72.600000,no";

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/prune").join(name)
    }

    fn fixture(name: &str) -> String {
        fs::read_to_string(case(name)).unwrap()
    }

    /// Copies of the case files in a folder of the test's own, since prune edits the library in place.
    struct Copy {
        folder: PathBuf,
        library: PathBuf,
        report: PathBuf,
        reconciled: PathBuf,
        out: PathBuf,
    }

    impl Copy {
        fn new(test: &str) -> Copy {
            let folder = std::env::temp_dir().join(format!("zone-drift-prune-{}-{}", test, std::process::id()));
            let _ = fs::remove_dir_all(&folder);
            fs::create_dir_all(&folder).unwrap();
            let copy = Copy {
                library: folder.join("zone_drift_kit_tt_025C_1v80.lib"),
                report: folder.join("report.json"),
                reconciled: folder.join("reconciled.csv"),
                out: folder.join("removed/removed.csv"),
                folder,
            };
            fs::copy(case("kit.lib"), &copy.library).unwrap();
            fs::copy(case("report.json"), &copy.report).unwrap();
            fs::copy(case("reconciled.csv"), &copy.reconciled).unwrap();
            copy
        }

        fn run(&self) -> Result<String, String> {
            prune(&self.report, &self.reconciled, std::slice::from_ref(&self.library), &self.out)
        }

        fn library_text(&self) -> String {
            fs::read_to_string(&self.library).unwrap()
        }

        fn replace_row(&self, item: &str, line: &str) {
            let text = fs::read_to_string(&self.reconciled).unwrap();
            let replaced: Vec<String> = text
                .lines()
                .map(|old| if old.starts_with(&format!("{item},")) { line.to_string() } else { old.to_string() })
                .collect();
            fs::write(&self.reconciled, replaced.join("\n") + "\n").unwrap();
        }

        /// Fails with `wanted` and leaves the library as it was and no CSV.
        fn fails(&self, wanted: &str) {
            let error = self.run().unwrap_err();
            assert!(error.contains(wanted), "`{error}` lacks `{wanted}`");
            assert_eq!(self.library_text(), fixture("kit.lib"));
            assert!(!self.out.exists());
        }
    }

    impl Drop for Copy {
        fn drop(&mut self) {
            let _ = fs::remove_dir_all(&self.folder);
        }
    }

    fn report_items(copy: &Copy, change: impl FnOnce(&mut Vec<serde_json::Value>)) {
        let mut root: serde_json::Value = serde_json::from_str(&fs::read_to_string(&copy.report).unwrap()).unwrap();
        change(root.pointer_mut("/checks/arcs/items").unwrap().as_array_mut().unwrap());
        fs::write(&copy.report, root.to_string()).unwrap();
    }

    // a bend that the own run misses too

    #[test]
    fn unexplained_bend_item_removes_its_arc_edge() {
        let copy = Copy::new("bend");
        let summary = copy.run().unwrap();
        let lines: Vec<&str> = summary.lines().collect();
        assert_eq!(
            lines,
            [
                "removed sky130_fd_sc_hd__einvp_1 tt_025C_1v80 three_state_enable from TE rise: 1 failed item (delay), worst error +31.129 %",
                &format!(
                    "1 of 2 failed delay and slew items are not explained by the load convention; 1 arc edge removed from 1 library; CSV {}",
                    copy.out.display()
                ),
            ]
        );

        // the rise tables of the enable group go, a comment names the arc edge, and every other byte stays
        assert_eq!(copy.library_text(), fixture("kit.pruned.lib"));
        assert!(!copy.folder.join("zone_drift_kit_tt_025C_1v80.lib.prune").exists());

        // the removed CSV lists the arc with the larger error, and the pending gate reads it as a misses CSV
        let removed = fs::read_to_string(&copy.out).unwrap();
        assert_eq!(removed, fixture("removed.csv"));
        let arcs = misses::read(&removed, &copy.out).unwrap();
        let arc = LeftOut {
            cell: "sky130_fd_sc_hd__einvp_1".to_string(),
            corner: "tt_025C_1v80".to_string(),
            kind: ArcKind::ThreeStateEnable,
            pin: None,
            edge: Edge::Rise,
        };
        assert_eq!(arcs, vec![(arc.clone(), 2)]);
        let mut written = pending::Written::default();
        written.add(&reader::read(&copy.library).unwrap()).unwrap();
        assert!(!written.holds(&arc));
        assert!(written.holds(&LeftOut { edge: Edge::Fall, ..arc }));
    }

    #[test]
    fn explained_item_removes_nothing() {
        let copy = Copy::new("explained");
        copy.replace_row(BEND, &BEND_ROW.replace("72.600000,no", "95.000000,yes"));
        let summary = copy.run().unwrap();
        assert!(summary.starts_with("0 of 2 failed delay and slew items are not explained"), "{summary}");
        assert_eq!(copy.library_text(), fixture("kit.lib"));
        assert_eq!(fs::read_to_string(&copy.out).unwrap(), format!("{}\n", misses::HEADER));
    }

    #[test]
    fn timing_group_left_with_no_table_is_removed_whole() {
        let copy = Copy::new("whole");
        let fall = "sky130_fd_sc_hd__einvp_1/tt_025C_1v80/slew/TE-Z/fall";
        report_items(&copy, |items| {
            items.push(serde_json::json!({
                "name": fall, "status": "fail", "table_ps": 47.2, "ngspice_ps": [40.0, 40.5],
                "text": "the table gives 47.2 ps at slew 100 ps (a straight ramp), load 6.9 fF, Z starting at 1.8 V; ngspice 40.5 ps (+16.5%, allowed 2.03 ps) from A=0 TE=0",
            }))
        });
        let mut csv = fs::read_to_string(&copy.reconciled).unwrap();
        csv.push_str(&format!("{fall},100.000000,6.900000,1.500000,47.200000,40.500000,40.300000,38.000000,no\n"));
        fs::write(&copy.reconciled, csv).unwrap();

        let summary = copy.run().unwrap();
        assert!(summary.contains("2 arc edges removed from 1 library"), "{summary}");
        let text = copy.library_text();
        assert!(!text.contains("related_pin : \"TE\";"));
        let ebufn = |text: &str| text[text.find("cell (\"sky130_fd_sc_hd__ebufn_2\")").unwrap()..].to_string();
        assert_eq!(ebufn(&text), ebufn(&fixture("kit.lib")));
        let library = reader::read(&copy.library).unwrap();
        let z = library.cell("sky130_fd_sc_hd__einvp_1").unwrap().pin("Z").unwrap();
        assert_eq!(z.timing.len(), 1);
        assert_eq!(z.timing[0].related_pin, "A");
        assert_eq!(fs::read_to_string(&copy.out).unwrap().lines().count(), 3);
    }

    // errors

    #[test]
    fn larger_error_in_either_order() {
        assert_eq!(larger(18.4, 31.1), 31.1);
        assert_eq!(larger(31.1, 18.4), 31.1);
        assert_eq!(larger(-20.0, 10.0), -20.0);
        assert_eq!(larger(10.0, -20.0), -20.0);
        assert_eq!(error_pct(95.2, 80.4), (95.2 - 80.4) / 80.4 * 100.0);
        assert!(error_pct(-30.0, -20.0) < 0.0, "a table below a negative delay errs low");
    }

    #[test]
    fn removed_csv_takes_the_larger_of_signoff_and_own_error() {
        // the case file gives the own error as the larger, and here signoff's is
        let copy = Copy::new("signoff-larger");
        copy.replace_row(BEND, &BEND_ROW.replace("72.600000,no", "90.000000,no"));
        copy.run().unwrap();
        let removed = fs::read_to_string(&copy.out).unwrap();
        assert!(removed.lines().nth(1).unwrap().ends_with(",95.2000,90.0000,18.408,signoff"), "{removed}");
    }

    // refused inputs

    #[test]
    fn garbled_reconciled_csv_fails() {
        let copy = Copy::new("garbled");
        copy.replace_row(BEND, &BEND_ROW.replace("72.600000", "7z.6"));
        copy.fails("ours_project_ps is `7z.6`");
        copy.replace_row(BEND, &BEND_ROW.replace(",no", ",yes"));
        copy.fails("explained is yes but the numbers say no");
        fs::write(&copy.reconciled, "item,explained\n").unwrap();
        copy.fails(":1: header");
        fs::remove_file(&copy.reconciled).unwrap();
        copy.fails("reconciled.csv: cannot read");
    }

    #[test]
    fn missing_or_refused_report_fails() {
        let copy = Copy::new("report");
        let mut root: serde_json::Value = serde_json::from_str(&fs::read_to_string(&copy.report).unwrap()).unwrap();
        root["checks"]["arcs"]["status"] = serde_json::json!("error");
        fs::write(&copy.report, root.to_string()).unwrap();
        copy.fails("checks.arcs.status is `error`");
        fs::write(&copy.report, "{").unwrap();
        copy.fails("not JSON");
        fs::remove_file(&copy.report).unwrap();
        copy.fails("report.json: cannot read");
    }

    #[test]
    fn item_absent_from_the_csv_fails() {
        let copy = Copy::new("absent");
        let text = fs::read_to_string(&copy.reconciled).unwrap();
        let without: Vec<&str> = text.lines().filter(|line| !line.starts_with(BEND)).collect();
        fs::write(&copy.reconciled, without.join("\n") + "\n").unwrap();
        copy.fails(&format!("item {BEND} of the report is not listed, so reconcile was not run on this report"));

        // a CSV of another report fails too
        fs::write(&copy.reconciled, text.clone() + &BEND_ROW.replace("bend1", "bend2") + "\n").unwrap();
        copy.fails("bend2 is no failed delay or slew item of the report");
        fs::write(&copy.reconciled, text.replace("95.200000", "95.300000")).unwrap();
        copy.fails("has table_ps 95.3 where the report gives 95.2");
    }

    #[test]
    fn library_that_signoff_did_not_read_fails() {
        let copy = Copy::new("digest");
        let edited = fixture("kit.lib") + "/* changed after signoff read it */\n";
        fs::write(&copy.library, &edited).unwrap();
        let error = copy.run().unwrap_err();
        assert!(error.contains("signoff's report lists no input with this library's sha256"), "{error}");
        assert_eq!(copy.library_text(), edited);
        assert!(!copy.out.exists());

        let error = prune(&copy.report, &copy.reconciled, &[], &copy.out).unwrap_err();
        assert!(error.contains("no library given"), "{error}");
        let error = prune(&copy.report, &copy.reconciled, &[copy.folder.join("absent.lib")], &copy.out).unwrap_err();
        assert!(error.contains("absent.lib: cannot read"), "{error}");
    }

    #[test]
    fn item_of_a_corner_without_library_fails() {
        let copy = Copy::new("corner");
        let other = BEND.replace("tt_025C_1v80", "ss_100C_1v60");
        let text = fs::read_to_string(&copy.report).unwrap();
        fs::write(&copy.report, text.replace(BEND, &other)).unwrap();
        copy.replace_row(BEND, &BEND_ROW.replace(BEND, &other));
        copy.fails("no library of corner ss_100C_1v60 is given");
    }

    // timing groups

    fn library() -> Library {
        reader::read(&case("kit.lib")).unwrap()
    }

    fn named(item: &str) -> ItemName {
        reconcile::parse_name(item).unwrap()
    }

    #[test]
    fn items_find_their_group_by_pin_and_sense() {
        let library = library();
        assert_eq!(place_of(&library, &named(BEND)), Ok(Place { cell: 0, pin: 2, timing: 1 }));
        assert_eq!(place_of(&library, &named(EXPLAINED)), Ok(Place { cell: 0, pin: 2, timing: 0 }));
        let ebufn = "sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/TE_B-Z~neg/fall";
        assert_eq!(place_of(&library, &named(ebufn)), Ok(Place { cell: 1, pin: 2, timing: 1 }));

        let fails = |item: &str, wanted: &str| {
            let error = place_of(&library, &named(item)).unwrap_err();
            assert!(error.contains(wanted), "`{error}` lacks `{wanted}`");
        };
        fails("sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/TE-Z~neg/rise", "no timing group from TE");
        fails("sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/B-Z/rise", "no timing group from B");
        fails("nokit_einvp_1/tt_025C_1v80/delay/TE-Z/rise", "no cell nokit_einvp_1");

        // a group that already lost its rise tables cannot have failed a rise item
        let pruned = reader::read(&case("kit.pruned.lib")).unwrap();
        let error = place_of(&pruned, &named(BEND)).unwrap_err();
        assert!(error.contains("holds no rise table"), "{error}");
    }

    const GATE_ITEM: &str = "zd_case_nand2/tt_025C_1v80/delay/B-Y/rise";

    fn gate_library() -> Library {
        reader::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gates/nand2.lib")).unwrap()
    }

    #[test]
    fn a_gate_item_finds_the_group_of_its_input_on_y() {
        let library = gate_library();
        let y = library.cells[0].pins.iter().position(|pin| pin.name == "Y").unwrap();
        assert_eq!(place_of(&library, &named(GATE_ITEM)), Ok(Place { cell: 0, pin: y, timing: 1 }));
        let from_a = GATE_ITEM.replace("B-Y", "A-Y~neg");
        assert_eq!(place_of(&library, &named(&from_a)), Ok(Place { cell: 0, pin: y, timing: 0 }));

        let fails = |item: &str, wanted: &str| {
            let error = place_of(&library, &named(item)).unwrap_err();
            assert!(error.contains(wanted), "`{error}` lacks `{wanted}`");
        };
        fails(&GATE_ITEM.replace("B-Y", "C-Y"), "Y of zd_case_nand2 has no timing group from C");
        fails(&GATE_ITEM.replace("B-Y", "B-Y~pos"), "Y of zd_case_nand2 has no timing group from B");
        fails(&GATE_ITEM.replace("B-Y", "B-Z"), "cell zd_case_nand2 has no pin Z");
    }

    fn removal(item: &str, kind: ArcKind) -> Removal {
        let failed = Failed {
            item: item.to_string(),
            name: named(item),
            slew_ps: 60.0,
            load_ff: 7.0,
            table_ps: 95.2,
            signoff_ps: [80.4, 81.0],
        };
        let row = reconcile::row(&failed, 60.0, 7.0, 0.0, 80.5, 72.6);
        Removal {
            item: Unexplained { failed, row },
            corner: "tt_025C_1v80".to_string(),
            place: Place { cell: 0, pin: 2, timing: 1 },
            kind,
            error_pct: 31.129,
        }
    }

    #[test]
    fn removed_csv_names_the_input_of_a_gate_arc() {
        let removals = [removal(GATE_ITEM, ArcKind::Combinational), removal(EXPLAINED, ArcKind::Combinational)];
        let text = removed_csv(&removals);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(
            lines[1],
            "zd_case_nand2,tt_025C_1v80,combinational/B,rise,delay,0.060000,0.007000,95.2000,72.6000,31.129,signoff"
        );
        assert!(
            lines[2].starts_with("sky130_fd_sc_hd__einvp_1,tt_025C_1v80,combinational,fall,delay,"),
            "{}",
            lines[2]
        );
        let pins: Vec<Option<String>> =
            misses::read(&text, Path::new("removed.csv")).unwrap().into_iter().map(|(arc, _)| arc.pin).collect();
        assert_eq!(pins, [Some("B".to_string()), None]);
    }

    #[test]
    fn structure_less_the_cut_tables() {
        let library = library();
        let place = Place { cell: 0, pin: 2, timing: 1 };
        let rise = less(&library, &Cuts::from([(place, BTreeSet::from([Edge::Rise]))]));
        let timing = &rise.cells[0].pins[2].timing[1];
        assert!(timing.cell_rise.is_none() && timing.rise_transition.is_none());
        assert!(timing.cell_fall.is_some() && timing.fall_transition.is_some());
        assert_eq!(rise.cells[1], library.cells[1]);

        let both = less(&library, &Cuts::from([(place, BTreeSet::from([Edge::Rise, Edge::Fall]))]));
        assert_eq!(both.cells[0].pins[2].timing.len(), 1);
        assert_eq!(both.cells[0].pins[2].timing[0], library.cells[0].pins[2].timing[0]);
    }

    #[test]
    fn edit_that_cuts_more_or_less_fails_the_comparison() {
        let library = library();
        let place = Place { cell: 0, pin: 2, timing: 1 };
        let expected = less(&library, &Cuts::from([(place, BTreeSet::from([Edge::Rise]))]));
        let file = Path::new("kit.lib");
        let pruned = reader::read(&case("kit.pruned.lib")).unwrap();
        assert_eq!(same(&expected, &pruned, file), Ok(()));
        let error = same(&expected, &library, file).unwrap_err();
        assert!(
            error.contains("does not hold what it held less the removed tables")
                && error.contains("sky130_fd_sc_hd__einvp_1"),
            "{error}"
        );

        // one more table gone, in the other cell
        let text = fixture("kit.pruned.lib");
        let at = text.find("cell (\"sky130_fd_sc_hd__ebufn_2\")").unwrap();
        let start = at + text[at..].find("        cell_fall (zd_delay_2x2)").unwrap();
        let end = start + text[start..].find("        }\n").unwrap() + "        }\n".len();
        let over = format!("{}{}", &text[..start], &text[end..]);
        let error = same(&expected, &reader::parse(&over, file).unwrap(), file).unwrap_err();
        assert!(error.contains("sky130_fd_sc_hd__ebufn_2"), "{error}");
    }

    // liberty text

    #[test]
    fn scan_finds_groups_attributes_and_spans() {
        let text = "library (\"x\") {\n  time_unit : \"1ns\";\n  cell (c) {\n    pin (\"Z\") { direction : output; }\n  }\n}\n";
        let groups = scan(text).unwrap();
        assert_eq!(groups.len(), 1);
        let library = &groups[0];
        assert_eq!((library.name.as_str(), library.argument.as_str()), ("library", "x"));
        assert_eq!(library.attribute("time_unit"), Some("1ns"));
        assert_eq!((library.start, library.end), (0, text.len() - 1));
        let pin = &library.groups[0].groups[0];
        assert_eq!(
            (pin.name.as_str(), pin.argument.as_str(), pin.attribute("direction")),
            ("pin", "Z", Some("output"))
        );
        assert_eq!(&text[pin.start..pin.end], "pin (\"Z\") { direction : output; }");
        assert_eq!(
            &text[whole_lines(text, pin).0..whole_lines(text, pin).1],
            "    pin (\"Z\") { direction : output; }\n"
        );
    }

    #[test]
    fn braces_in_strings_and_comments_do_not_count() {
        let text = "/* { */ library (\"a{b\") { // }\n  comment : \"}}\\\" {\";\n  cell (\"c}\") { area : 1; }\n}\n";
        let groups = scan(text).unwrap();
        let library = &groups[0];
        assert_eq!(library.argument, "a{b");
        assert_eq!(library.attribute("comment"), Some("}}\\\" {"));
        assert_eq!(library.groups[0].argument, "c}");
        assert_eq!(library.groups[0].attribute("area"), Some("1"));
        assert_eq!(library.start, text.find("library").unwrap());
    }

    #[test]
    fn garbled_texts_fail_to_scan() {
        for (text, wanted) in [
            ("library (x) {\n", "line 1: group library is not closed"),
            ("library (x) { }\n}\n", "line 2: `}` closes no group"),
            ("library (x) { /* }\n", "comment is not closed"),
            ("library (x) { a : \"b;\n}\n", "string is not closed on its line"),
            ("library (x) {\n  a : b\n}\n", "line 2: the statement before `}` has no `;`"),
            ("library x {\n}\n", "is not NAME (ARGUMENT)"),
            ("{\n}\n", "opens a group with no name"),
            ("library (x) { }\ntrailing", "line 2: the text after the last group"),
        ] {
            let error = scan(text).unwrap_err();
            assert!(error.contains(wanted), "`{text}`: `{error}` lacks `{wanted}`");
        }
    }

    #[test]
    fn the_timing_group_is_found_by_its_line() {
        let library = library();
        let text = fixture("kit.lib");
        let groups = scan(&text).unwrap();
        let z = library.cells[0].pin("Z").unwrap();
        let group = timing_group(&groups, &text, "sky130_fd_sc_hd__einvp_1", "Z", &z.timing[1]).unwrap();
        assert_eq!(group.attribute("timing_type"), Some("three_state_enable"));
        assert_eq!(line_at(&text, group.start), z.timing[1].line);

        let mut moved = z.timing[1].clone();
        moved.line += 1;
        let error = timing_group(&groups, &text, "sky130_fd_sc_hd__einvp_1", "Z", &moved).unwrap_err();
        assert!(error.contains("the text has no timing group from TE"), "{error}");
        let error = timing_group(&groups, &text, "nokit_einvp_1", "Z", &z.timing[1]).unwrap_err();
        assert!(error.contains("no cell nokit_einvp_1"), "{error}");
    }
}
