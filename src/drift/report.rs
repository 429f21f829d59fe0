use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use crate::drift::compare::{self, Cause, Compared, CHAIN};
use crate::record::Manifest;

pub const HEADER: &str = "cell,base_corner,corner,kind,edge,quantity,transition_ns,load_pf,unit,old,new,change,change_pct,cause,share_ngspice,share_options,share_models,share_corner,share_deck,out_of_tolerance";

/// A state of the chain as the report gives it: the fields switched, and what became of it.
pub struct StateLine {
    pub switched: Vec<&'static str>,
    pub outcome: String,
}

/// What the report says besides the entries.
pub struct Summary<'a> {
    pub base: &'a Manifest,
    pub new: &'a Manifest,
    /// points of the new run on the base index that were simulated, and taken from the cache
    pub taken: (usize, usize),
    pub corners: Vec<(String, String)>,
    pub cells: Vec<String>,
    pub unpaired: Vec<String>,
    pub states: Vec<StateLine>,
}

fn grid_words(grid: &str) -> String {
    match grid.strip_prefix("index ") {
        Some(run) => format!("on the final index of run {}", run),
        None if grid == "frozen" => "on the start grid, not refined".to_string(),
        None => format!("{} grid", grid),
    }
}

/// What of the deck text differs between two runs: the netlist of each driver whose subcircuit
/// text differs, and each deck template that differs.
pub fn deck_inputs(base: &Manifest, new: &Manifest) -> Vec<String> {
    let mut found = Vec::new();
    for driver in &base.inputs.drivers {
        match new.inputs.drivers.iter().find(|other| other.name == driver.name) {
            Some(other) if other.subcircuit != driver.subcircuit => found.push(format!("netlist of {}", driver.name)),
            None => found.push(format!("netlist of {} (absent from run {})", driver.name, new.run)),
            Some(_) => {}
        }
    }
    let (old, now) = (&base.inputs.templates, &new.inputs.templates);
    for (name, one, other) in [
        ("bench", &old.bench, &now.bench),
        ("combinational", &old.combinational, &now.combinational),
        ("three_state_enable", &old.three_state_enable, &now.three_state_enable),
        ("three_state_disable", &old.three_state_disable, &now.three_state_disable),
        ("pin_capacitance", &old.pin_capacitance, &now.pin_capacitance),
        ("z_capacitance", &old.z_capacitance, &now.z_capacitance),
        ("resistance", &old.resistance, &now.resistance),
    ] {
        if one != other {
            found.push(format!("template {name}"));
        }
    }
    found
}

/// Files of the model library whose digests differ: path, base digest, new digest.
pub fn model_files(base: &Manifest, new: &Manifest) -> Vec<(String, Option<String>, Option<String>)> {
    let old: BTreeMap<String, &str> =
        base.models.iter().map(|file| (file.path.display().to_string(), file.sha256.as_str())).collect();
    let now: BTreeMap<String, &str> =
        new.models.iter().map(|file| (file.path.display().to_string(), file.sha256.as_str())).collect();
    let paths: BTreeSet<&String> = old.keys().chain(now.keys()).collect();
    paths
        .into_iter()
        .filter(|path| old.get(*path) != now.get(*path))
        .map(|path| {
            (
                path.clone(),
                old.get(path).map(|digest| digest.to_string()),
                now.get(path).map(|digest| digest.to_string()),
            )
        })
        .collect()
}

fn unit_value(entry: &Compared, value: f64) -> String {
    format!("{:.6}", value * entry.id.quantity.scale())
}

fn share(entry: &Compared, field: &str) -> String {
    match &entry.cause {
        Cause::Chain(steps) => {
            steps.iter().find(|(name, _)| *name == field).map_or(String::new(), |(_, value)| unit_value(entry, *value))
        }
        _ => String::new(),
    }
}

pub fn csv(compared: &[Compared]) -> String {
    let mut text = format!("{}\n", HEADER);
    for entry in compared {
        let id = &entry.id;
        let _ = write!(
            text,
            "{},{},{},{},{},{},{:.9},{:.9},{},{},{},{},{},{}",
            id.cell,
            id.corner,
            entry.corner,
            id.kind,
            id.edge,
            id.quantity.name(),
            id.transition() * 1e9,
            id.load() * 1e12,
            id.quantity.unit(),
            unit_value(entry, entry.old),
            unit_value(entry, entry.new),
            unit_value(entry, entry.change()),
            entry.change_pct().map_or(String::new(), |pct| format!("{:.6}", pct)),
            entry.cause.name()
        );
        for field in CHAIN {
            let _ = write!(text, ",{}", share(entry, field));
        }
        let _ = writeln!(text, ",{}", entry.out_of_tolerance);
    }
    text
}

/// Entries of one arc edge, or of one kind of pin figure, together.
struct Group<'a> {
    entries: Vec<&'a Compared>,
}

impl Group<'_> {
    fn worst(&self) -> &Compared {
        self.entries
            .iter()
            .copied()
            .max_by(|a, b| a.change().abs().total_cmp(&b.change().abs()))
            .expect("a group has an entry")
    }

    fn out(&self) -> usize {
        self.entries.iter().filter(|entry| entry.out_of_tolerance).count()
    }

    fn causes(&self) -> String {
        let causes: BTreeSet<String> = self.entries.iter().map(|entry| entry.cause.name()).collect();
        causes.into_iter().collect::<Vec<_>>().join(", ")
    }
}

fn groups(compared: &[Compared]) -> BTreeMap<(String, String, String, String), Group<'_>> {
    let mut found: BTreeMap<(String, String, String, String), Group> = BTreeMap::new();
    for entry in compared {
        let id = &entry.id;
        found
            .entry((id.cell.clone(), id.corner.clone(), id.kind.clone(), id.edge.clone()))
            .or_insert_with(|| Group { entries: Vec::new() })
            .entries
            .push(entry);
    }
    found
}

/// Arc edges and pin figures flagged out of tolerance, as CELL/CORNER/KIND/EDGE.
pub fn flagged(compared: &[Compared]) -> BTreeSet<String> {
    compared.iter().filter(|entry| entry.out_of_tolerance).map(|entry| entry.id.arc()).collect()
}

pub fn markdown(summary: &Summary, compared: &[Compared]) -> String {
    let (base, new) = (summary.base, summary.new);
    let mut text = format!("# Drift from run {} to run {}\n\n", base.run, new.run);
    let _ = writeln!(
        text,
        "The base run {} of {} ({}) is compared with the new run {} of {} ({}).",
        base.run,
        base.spec.display(),
        grid_words(&base.grid),
        new.run,
        new.spec.display(),
        grid_words(&new.grid)
    );
    let _ = writeln!(
        text,
        "The new figures are the new run's inputs on the base run's final index, with refinement off, taken through the cache ({} points simulated, {} from the cache).",
        summary.taken.0,
        summary.taken.1
    );
    let _ = writeln!(
        text,
        "An entry is out of tolerance when it moves by more than {} % of its old value or, for a time, {} ps, whichever is larger.\n",
        compare::TOLERANCE_PCT,
        compare::TOLERANCE_PS
    );

    text.push_str("| base corner | new corner |\n|---|---|\n");
    for (old, now) in &summary.corners {
        let _ = writeln!(text, "| {} | {} |", old, now);
    }
    let _ = writeln!(text, "\nCells compared: {}.", summary.cells.join(", "));
    if !summary.unpaired.is_empty() {
        let _ = writeln!(text, "Cells that only one run holds, not compared: {}.", summary.unpaired.join(", "));
    }

    text.push_str("\n## Inputs that changed\n\n");
    let mut fields: BTreeMap<&str, usize> = BTreeMap::new();
    for entry in compared {
        for field in &entry.fields {
            *fields.entry(field).or_default() += 1;
        }
    }
    if fields.is_empty() {
        text.push_str("No key field differs.\n");
    } else {
        text.push_str("| field | entries where it differs |\n|---|---|\n");
        for field in CHAIN.iter().filter(|field| fields.contains_key(**field)) {
            let _ = writeln!(text, "| {} | {} |", field, fields[field]);
        }
    }
    let files = model_files(base, new);
    if !files.is_empty() {
        text.push_str("\nModel files whose digests differ:\n\n| file | base sha256 | new sha256 |\n|---|---|---|\n");
        for (path, old, now) in &files {
            let _ = writeln!(
                text,
                "| {} | {} | {} |",
                path,
                old.as_deref().unwrap_or("absent"),
                now.as_deref().unwrap_or("absent")
            );
        }
    }
    let decks = deck_inputs(base, new);
    if !decks.is_empty() {
        let _ = writeln!(text, "\nDeck inputs that differ: {}.", decks.join(", "));
    }
    if !summary.states.is_empty() {
        text.push_str("\n## Chain\n\nEach state switches one more field from the base run's input to the new run's, in the order ngspice, options, models, corner, deck.\n\n| fields switched | state |\n|---|---|\n");
        for state in &summary.states {
            let _ = writeln!(text, "| {} | {} |", state.switched.join(", "), state.outcome);
        }
    }

    text.push_str("\n## Arcs and pin figures\n\n");
    text.push_str("| cell | corner | kind | edge | entries | moved | out of tolerance | cause | largest move | at |\n|---|---|---|---|---|---|---|---|---|---|\n");
    for ((cell, corner, kind, edge), group) in groups(compared) {
        let worst = group.worst();
        let moved = group.entries.iter().filter(|entry| entry.change() != 0.0).count();
        let at = if worst.id.is_arc() {
            format!("{:.4} ns, {:.4} fF", worst.id.transition() * 1e9, worst.id.load() * 1e15)
        } else {
            String::new()
        };
        let flag = if group.out() > 0 { " **flagged**" } else { "" };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {}{} | {} | {} {} ({}) | {} |",
            cell,
            corner,
            kind,
            edge,
            group.entries.len(),
            moved,
            group.out(),
            flag,
            group.causes(),
            unit_value(worst, worst.change()),
            worst.id.quantity.unit(),
            worst.change_pct().map_or("no old value".to_string(), |pct| format!("{:+.3} %", pct)),
            at
        );
    }

    let unattributed: Vec<&Compared> =
        compared.iter().filter(|entry| matches!(entry.cause, Cause::Unattributed(_))).collect();
    if !unattributed.is_empty() {
        let _ = writeln!(text, "\n## Unattributed entries\n\n{} entries differ in several fields and a state of the chain could not be taken, so no share is given:\n", unattributed.len());
        let reasons: BTreeSet<String> = unattributed
            .iter()
            .filter_map(
                |entry| if let Cause::Unattributed(reason) = &entry.cause { Some(reason.clone()) } else { None },
            )
            .collect();
        for reason in reasons {
            let _ = writeln!(text, "- {}", reason);
        }
    }
    let unexplained = compared.iter().filter(|entry| entry.cause == Cause::Unexplained).count();
    if unexplained > 0 {
        let _ = writeln!(
            text,
            "\n{} entries moved while no key field differs, which the records cannot explain.",
            unexplained
        );
    }
    text
}

/// What a demonstration expects of a report; each given part must hold.
#[derive(Debug, Clone, Default)]
pub struct Expect {
    /// the fields that differ over all entries; empty for none, and then nothing may move
    pub fields: Option<Vec<String>>,
    /// the model files whose digests differ
    pub files: Option<Vec<String>>,
    /// the arc edges and pin figures flagged, CELL/KIND/EDGE with * for the cell
    pub flagged: Option<Vec<String>>,
    /// a report of a single field: each chain share of that field must equal its change there
    pub shares_of: Option<std::path::PathBuf>,
}

/// Failures of the expectations, none where all hold.
pub fn check(
    expect: &Expect,
    compared: &[Compared],
    files: &[(String, Option<String>, Option<String>)],
) -> Result<Vec<String>, String> {
    let mut failures = Vec::new();
    if let Some(wanted) = &expect.fields {
        let found: BTreeSet<&str> = compared.iter().flat_map(|entry| entry.fields.iter().copied()).collect();
        let wanted: BTreeSet<&str> = wanted.iter().map(String::as_str).collect();
        if found != wanted {
            failures.push(format!(
                "the fields that differ are [{}], not [{}]",
                found.iter().copied().collect::<Vec<_>>().join(", "),
                wanted.iter().copied().collect::<Vec<_>>().join(", ")
            ));
        }
        if wanted.is_empty() {
            let moved = compared.iter().filter(|entry| entry.change() != 0.0).count();
            if moved > 0 {
                failures.push(format!("{} entries moved where no field differs", moved));
            }
        }
    }
    if let Some(wanted) = &expect.files {
        let found: BTreeSet<&str> = files.iter().map(|(path, _, _)| path.as_str()).collect();
        let wanted: BTreeSet<&str> = wanted.iter().map(String::as_str).collect();
        if found != wanted {
            failures.push(format!(
                "the model files that differ are [{}], not [{}]",
                found.into_iter().collect::<Vec<_>>().join(", "),
                wanted.into_iter().collect::<Vec<_>>().join(", ")
            ));
        }
    }
    if let Some(wanted) = &expect.flagged {
        let found: BTreeSet<String> = flagged(compared)
            .into_iter()
            .map(|arc| format!("*/{}", arc.splitn(3, '/').nth(2).unwrap_or(&arc)))
            .collect();
        let wanted: BTreeSet<String> = wanted.iter().cloned().collect();
        if found != wanted {
            failures.push(format!(
                "the flagged arcs are [{}], not [{}]",
                found.into_iter().collect::<Vec<_>>().join(", "),
                wanted.into_iter().collect::<Vec<_>>().join(", ")
            ));
        }
    }
    if let Some(path) = &expect.shares_of {
        failures.extend(shares_against(compared, path)?);
    }
    let unexplained = compared.iter().filter(|entry| entry.cause == Cause::Unexplained).count();
    if unexplained > 0 {
        failures.push(format!("{} entries moved while no key field differs", unexplained));
    }
    Ok(failures)
}

/// A flagged arc edge of a report: its largest move among the entries out of tolerance.
#[derive(Debug, Clone, PartialEq)]
pub struct Moved {
    pub change_pct: f64,
    pub change: f64,
    pub transition_ns: f64,
    pub load_pf: f64,
    pub unit: String,
}

/// The arc edges of a report with an entry out of tolerance, by CELL/CORNER/KIND/EDGE (the base
/// run's corner), each with the entry of the largest move in percent.
pub fn flagged_arcs(text: &str, file: &Path) -> Result<BTreeMap<String, Moved>, String> {
    read_csv(text, file)?;
    let mut found: BTreeMap<String, Moved> = BTreeMap::new();
    for (index, line) in text.lines().enumerate().skip(1) {
        let fields: Vec<&str> = line.split(',').collect();
        let fail = |what: &str| format!("{}:{}: {} is `{}`", file.display(), index + 1, what, line);
        let out = match fields[19] {
            "true" => true,
            "false" => false,
            _ => return Err(fail("out_of_tolerance")),
        };
        if !out || crate::common::ArcKind::from_name(fields[3]).is_none() {
            continue;
        }
        let number = |column: usize| {
            fields[column]
                .parse::<f64>()
                .ok()
                .filter(|value| value.is_finite())
                .ok_or_else(|| fail(HEADER.split(',').nth(column).unwrap_or("")))
        };
        // an old value of 0 gives no percentage, so its move counts as unbounded
        let change_pct = if fields[12].is_empty() { f64::INFINITY } else { number(12)? };
        let moved = Moved {
            change_pct,
            change: number(11)?,
            transition_ns: number(6)?,
            load_pf: number(7)?,
            unit: fields[8].to_string(),
        };
        let arc = format!("{}/{}/{}/{}", fields[0], fields[1], fields[3], fields[4]);
        match found.get(&arc) {
            Some(other) if other.change_pct.abs() >= moved.change_pct.abs() => {}
            _ => {
                found.insert(arc, moved);
            }
        }
    }
    Ok(found)
}

/// Pending rows of the flagged arc edges of a report whose runs differ in their options alone.
pub fn option_rows(summary_base: &Manifest, summary_new: &Manifest, compared: &[Compared]) -> Result<String, String> {
    let fields: BTreeSet<&str> = compared.iter().flat_map(|entry| entry.fields.iter().copied()).collect();
    if fields.iter().copied().collect::<Vec<_>>() != ["options"] {
        return Err(format!(
            "rows are written where the options alone differ, not {}",
            fields.into_iter().collect::<Vec<_>>().join(", ")
        ));
    }
    let mut text = String::new();
    for (arc, moved) in flagged_arcs(&csv(compared), Path::new("this report"))? {
        let _ = writeln!(
            text,
            "zd:reltol:{}   moves by up to {:+.2} % ({:+.3} {}) at {:.4} ns and {:.2} fF when the options go from {} to {}, outside 1 % or 0.5 ps",
            arc,
            moved.change_pct,
            moved.change,
            moved.unit,
            moved.transition_ns,
            moved.load_pf * 1e3,
            summary_base.inputs.options.join(" "),
            summary_new.inputs.options.join(" ")
        );
    }
    Ok(text)
}

/// A report's row of one entry: its cause, its change in the entry's unit and its five shares.
pub type Row = (String, f64, Vec<String>);

/// A report's rows by entry.
pub fn read_csv(text: &str, file: &Path) -> Result<BTreeMap<String, Row>, String> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header == HEADER => {}
        Some((_, header)) => {
            return Err(format!("{}:1: header is `{}`, expected `{}`", file.display(), header, HEADER))
        }
        None => return Err(format!("{}: empty file", file.display())),
    }
    let columns = HEADER.split(',').count();
    let mut rows = BTreeMap::new();
    for (index, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != columns {
            return Err(format!("{}:{}: {} columns, expected {}", file.display(), index + 1, fields.len(), columns));
        }
        let change: f64 = fields[11]
            .parse()
            .ok()
            .filter(|value: &f64| value.is_finite())
            .ok_or_else(|| format!("{}:{}: change is `{}`, not a number", file.display(), index + 1, fields[11]))?;
        rows.insert(
            entry_of(line),
            (fields[13].to_string(), change, fields[14..19].iter().map(|share| share.to_string()).collect()),
        );
    }
    Ok(rows)
}

/// The columns that name an entry: cell, base corner, kind, edge, quantity, transition and load.
fn entry_of(row: &str) -> String {
    let fields: Vec<&str> = row.split(',').collect();
    [0, 1, 3, 4, 5, 6, 7].iter().map(|&column| fields[column]).collect::<Vec<_>>().join(",")
}

/// Each entry's chain share of a field against that field's change in a report where it was the single cause.
fn shares_against(compared: &[Compared], path: &Path) -> Result<Vec<String>, String> {
    let text = fs::read_to_string(path).map_err(|error| format!("{}: {}", path.display(), error))?;
    let single = read_csv(&text, path)?;
    let ours = read_csv(&csv(compared), Path::new("this report"))?;
    let mut failures = Vec::new();
    let mut checked = 0;
    for row in csv(compared).lines().skip(1) {
        let entry = entry_of(row);
        let (cause, _, shares) = &ours[&entry];
        if cause != "chain" {
            continue;
        }
        let Some((field, change, _)) = single.get(&entry) else {
            failures.push(format!("{}: the entry is not in {}", entry, path.display()));
            continue;
        };
        let Some(position) = CHAIN.iter().position(|name| name == field) else {
            failures.push(format!("{}: {} gives the cause {}, not a single field", entry, path.display(), field));
            continue;
        };
        let share: f64 =
            shares[position].parse().map_err(|_| format!("{}: the chain gives no {} share", entry, field))?;
        if (share - change).abs() > 1e-6 * share.abs().max(change.abs()) + 1e-9 {
            failures.push(format!(
                "{}: the {} share is {} against {} in {}",
                entry,
                field,
                share,
                change,
                path.display()
            ));
        }
        checked += 1;
    }
    if checked == 0 && failures.is_empty() {
        failures.push(format!("no chain entry of this report could be held against {}", path.display()));
    }
    Ok(failures)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::drift::compare::{EntryId, Quantity};

    fn entry(kind: &str, edge: &str, old: f64, new: f64, fields: Vec<&'static str>, cause: Cause) -> Compared {
        let id = EntryId {
            cell: "cell".to_string(),
            corner: "tt".to_string(),
            kind: kind.to_string(),
            edge: edge.to_string(),
            quantity: Quantity::Delay,
            transition: 0.1e-9f64.to_bits(),
            load: 5e-15f64.to_bits(),
        };
        Compared {
            id,
            corner: "tt".to_string(),
            old,
            new,
            out_of_tolerance: compare::out_of_tolerance(Quantity::Delay, old, new),
            fields,
            cause,
        }
    }

    #[test]
    fn csv_gives_change_cause_and_shares() {
        let single = entry("three_state_enable", "fall", 100e-12, 102e-12, vec!["options"], Cause::Field("options"));
        let chain = entry(
            "combinational",
            "rise",
            100e-12,
            99e-12,
            vec!["options", "corner"],
            Cause::Chain(vec![("options", 0.5e-12), ("corner", -1.5e-12)]),
        );
        let text = csv(&[single, chain]);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], HEADER);
        assert!(lines[1].ends_with(",ps,100.000000,102.000000,2.000000,2.000000,options,,,,,,true"), "{}", lines[1]);
        assert!(lines[2].ends_with(",-1.000000,-1.000000,chain,,0.500000,,-1.500000,,true"), "{}", lines[2]);
        let read = read_csv(&text, Path::new("r.csv")).unwrap();
        assert_eq!(read.len(), 2);
    }

    #[test]
    fn flagged_arcs_take_the_largest_move_in_either_order() {
        let small = entry("three_state_enable", "fall", 100e-12, 102e-12, vec!["options"], Cause::Field("options"));
        let large = Compared { old: 50e-12, new: 47e-12, ..small.clone() };
        let inside = entry("combinational", "rise", 100e-12, 100.5e-12, vec!["options"], Cause::Field("options"));
        for order in
            [vec![small.clone(), large.clone(), inside.clone()], vec![large.clone(), small.clone(), inside.clone()]]
        {
            let found = flagged_arcs(&csv(&order), Path::new("r.csv")).unwrap();
            assert_eq!(found.keys().collect::<Vec<_>>(), vec!["cell/tt/three_state_enable/fall"]);
            assert!((found["cell/tt/three_state_enable/fall"].change_pct + 6.0).abs() < 1e-9, "{:?}", found);
        }
        let garbled = csv(&[small]).replace(",true", ",maybe");
        assert!(flagged_arcs(&garbled, Path::new("r.csv")).unwrap_err().contains("out_of_tolerance"));
    }

    #[test]
    fn garbled_reports_fail() {
        assert!(read_csv("", Path::new("r.csv")).unwrap_err().contains("empty"));
        assert!(read_csv("cell,old\n", Path::new("r.csv")).unwrap_err().contains(":1: header"));
        assert!(read_csv(&format!("{}\na,b\n", HEADER), Path::new("r.csv")).unwrap_err().contains(":2: 2 columns"));
        let bad = format!("{}\ncell,tt,tt,combinational,rise,delay,0.1,0.005,ps,1,2,x,1,options,,,,,,true\n", HEADER);
        assert!(read_csv(&bad, Path::new("r.csv")).unwrap_err().contains("not a number"));
    }

    #[test]
    fn expectations_of_fields_and_flags() {
        let compared = vec![
            entry("three_state_enable", "fall", 100e-12, 103e-12, vec!["models"], Cause::Field("models")),
            entry("three_state_enable", "rise", 100e-12, 100.2e-12, vec!["models"], Cause::Field("models")),
        ];
        let holds = Expect {
            fields: Some(vec!["models".to_string()]),
            flagged: Some(vec!["*/three_state_enable/fall".to_string()]),
            ..Expect::default()
        };
        assert!(check(&holds, &compared, &[]).unwrap().is_empty());
        let wrong = Expect {
            fields: Some(vec!["deck".to_string()]),
            flagged: Some(vec!["*/three_state_enable/rise".to_string()]),
            ..Expect::default()
        };
        let failures = check(&wrong, &compared, &[]).unwrap();
        assert_eq!(failures.len(), 2, "{:?}", failures);
        let none = Expect { fields: Some(Vec::new()), ..Expect::default() };
        assert_eq!(check(&none, &compared, &[]).unwrap().len(), 2);
        let files =
            vec![("continuous/parameters_fet_tt.spice".to_string(), Some("a".to_string()), Some("b".to_string()))];
        let expect_files = |list: &[&str]| Expect {
            files: Some(list.iter().map(|file| file.to_string()).collect()),
            ..Expect::default()
        };
        assert!(check(&expect_files(&["continuous/parameters_fet_tt.spice"]), &compared, &files).unwrap().is_empty());
        assert_eq!(check(&expect_files(&["corners/tt.spice"]), &compared, &files).unwrap().len(), 1);
    }

    #[test]
    fn chain_shares_are_held_against_a_single_field_report() {
        let folder = std::env::temp_dir().join(format!("zone-drift-shares-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let single = folder.join("options.csv");
        fs::write(
            &single,
            csv(&[entry("combinational", "rise", 100e-12, 100.5e-12, vec!["options"], Cause::Field("options"))]),
        )
        .unwrap();
        let chain = |share: f64| {
            vec![entry(
                "combinational",
                "rise",
                100e-12,
                99e-12,
                vec!["options", "corner"],
                Cause::Chain(vec![("options", share), ("corner", -1e-12 - share)]),
            )]
        };
        let expect = Expect { shares_of: Some(single.clone()), ..Expect::default() };
        assert!(check(&expect, &chain(0.5e-12), &[]).unwrap().is_empty());
        let failures = check(&expect, &chain(0.6e-12), &[]).unwrap();
        assert!(failures.len() == 1 && failures[0].contains("options share"), "{:?}", failures);
        let missing = Expect { shares_of: Some(folder.join("absent.csv")), ..Expect::default() };
        assert!(check(&missing, &chain(0.5e-12), &[]).is_err());
        let _ = fs::remove_dir_all(&folder);
    }
    fn run_with(run: &str, subcircuit: &str, bench: &str) -> Manifest {
        let driver = format!(
            "{{\"name\":\"drv\",\"input\":\"A\",\"enable\":\"TE_B\",\"enable_level\":\"low\",\"inverting\":false,\"netlist\":\"cells/drv.spice\",\"subcircuit\":\"{subcircuit}\"}}"
        );
        serde_json::from_str(&format!(
            "{{\"run\":\"{run}\",\"spec\":\"s.toml\",\"set\":\"own\",\"grid\":\"refined\",\"inputs\":{{\"options\":[],\"models\":\"m/sky130.lib.spice\",\"pull_ratio\":25.0,\"change_pct\":10.0,\"templates\":{{\"bench\":\"{bench}\",\"combinational\":\"\",\"three_state_enable\":\"\",\"three_state_disable\":\"\",\"pin_capacitance\":\"\",\"z_capacitance\":\"\",\"resistance\":\"\"}},\"drivers\":[{driver}]}},\"options\":\"\",\"ngspice\":\"\",\"models\":[],\"corners\":[],\"points\":[]}}"
        ))
        .unwrap()
    }

    #[test]
    fn deck_inputs_name_the_netlist_and_the_template_that_differ() {
        let base = run_with("base", "l=0.15", "bench");
        assert!(deck_inputs(&base, &base).is_empty());
        assert_eq!(deck_inputs(&base, &run_with("new", "l=0.30", "bench")), ["netlist of drv"]);
        assert_eq!(deck_inputs(&run_with("new", "l=0.30", "bench"), &base), ["netlist of drv"]);
        assert_eq!(deck_inputs(&base, &run_with("new", "l=0.15", "bench2")), ["template bench"]);
        let mut other = run_with("new", "l=0.15", "bench");
        other.inputs.drivers[0].name = "drv2".to_string();
        assert_eq!(deck_inputs(&base, &other), ["netlist of drv (absent from run new)"]);
    }
}
