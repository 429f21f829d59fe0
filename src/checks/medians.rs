use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::characterise::misses::{self, LeftOut};
use crate::common::{csv_records, plain_word, ArcKind, Edge};

pub const HEADER: &str = "corner,enable_pct,enable_count,overall_pct,overall_count,passes";

/// Bound on both medians (%), that of signoff's reference check for a plain corner.
pub const LIMIT_PCT: f64 = 25.0;

// inputs

/// The corner of signoff's reference.CORNER.csv.
pub fn corner_of(path: &Path) -> Result<String, String> {
    let name = path.file_name().and_then(|name| name.to_str()).unwrap_or("");
    name.strip_prefix("reference.")
        .and_then(|rest| rest.strip_suffix(".csv"))
        .filter(|corner| plain_word(corner))
        .map(str::to_string)
        .ok_or_else(|| {
            format!("{}: the file is not named reference.CORNER.csv, so its corner is unknown", path.display())
        })
}

fn read_text(path: &Path) -> Result<String, String> {
    fs::read_to_string(path).map_err(|error| format!("{}: cannot read: {}", path.display(), error))
}

/// The arcs that the removed CSVs list.
pub fn removed(paths: &[PathBuf]) -> Result<BTreeSet<LeftOut>, String> {
    let mut arcs = BTreeSet::new();
    let mut errors = Vec::new();
    for path in paths {
        match read_text(path).and_then(|text| misses::read(&text, path)) {
            Ok(listed) => arcs.extend(listed.into_iter().map(|(arc, _)| arc)),
            Err(message) => errors.push(message),
        }
    }
    if errors.is_empty() {
        Ok(arcs)
    } else {
        Err(errors.join("\n"))
    }
}

// rows of removed arcs

pub fn edge_of_table(table: &str) -> Option<Edge> {
    match table {
        "cell_rise" | "rise_transition" => Some(Edge::Rise),
        "cell_fall" | "fall_transition" => Some(Edge::Fall),
        _ => None,
    }
}

/// Related pin of a reference arc such as `TE_B-Z` or `A-Z@TE_B`.
pub fn related_of(arc: &str) -> Option<&str> {
    let (related, rest) = arc.split_once('-')?;
    let pin = rest.split('@').next().unwrap_or("");
    (!related.is_empty() && !pin.is_empty()).then_some(related)
}

/// Whether a reference row is a table of a removed arc. The removed CSV names an arc by its kind, so
/// the row's timing_type stands for the related pin, which holds for drivers with one input and one enable.
fn of_removed(row: &ReferenceRow, corner: &str, removed: &BTreeSet<LeftOut>, file: &Path) -> Result<bool, String> {
    let fail = |message: String| format!("{}:{}: {}", file.display(), row.line, message);
    related_of(&row.arc).ok_or_else(|| fail(format!("arc `{}` is not RELATED-PIN", row.arc)))?;
    let edge = edge_of_table(&row.table)
        .ok_or_else(|| fail(format!("table `{}` is no delay or transition table", row.table)))?;
    let Some(kind) = ArcKind::from_name(&row.timing_type) else {
        return Ok(false);
    };
    let arc = LeftOut { cell: row.cell.clone(), corner: corner.to_string(), kind, pin: None, edge };
    Ok(removed.contains(&arc))
}

// medians

fn rounded(value: f64) -> f64 {
    format!("{:.3}", value).parse().expect("a formatted number parses")
}

/// The medians of one corner as medians.csv gives them, rounded so that a reader decides on the same numbers.
#[derive(Debug, Clone, PartialEq)]
pub struct CornerMedians {
    pub corner: String,
    /// percent, None without a row
    pub enable: Option<f64>,
    pub enable_count: usize,
    pub overall: Option<f64>,
    pub overall_count: usize,
}

impl CornerMedians {
    pub fn passes(&self) -> bool {
        [self.enable, self.overall].iter().all(|median| median.is_some_and(|value| value <= LIMIT_PCT))
    }

    pub fn line(&self) -> String {
        let percent = |median: Option<f64>| median.map(|value| format!("{:.3}", value)).unwrap_or_default();
        format!(
            "{},{},{},{},{},{}",
            self.corner,
            percent(self.enable),
            self.enable_count,
            percent(self.overall),
            self.overall_count,
            self.passes()
        )
    }

    /// Both medians in words, for messages.
    pub fn words(&self) -> String {
        let percent =
            |median: Option<f64>| median.map(|value| format!("{:.3} %", value)).unwrap_or_else(|| "none".to_string());
        format!("enable-only {}, overall {}", percent(self.enable), percent(self.overall))
    }
}

/// The medians of a corner's reference rows less the rows of removed arcs, and the count left out.
pub fn corner_medians(
    corner: &str,
    rows: &[ReferenceRow],
    removed: &BTreeSet<LeftOut>,
    file: &Path,
) -> Result<(CornerMedians, usize), String> {
    let mut kept = Vec::new();
    for row in rows {
        if !of_removed(row, corner, removed, file)? {
            kept.push(row);
        }
    }
    let overall: Vec<f64> = kept.iter().map(|row| row.error_pct).collect();
    let enable: Vec<f64> = kept.iter().filter(|row| is_enable(row)).map(|row| row.error_pct).collect();
    let medians = CornerMedians {
        corner: corner.to_string(),
        enable: median(&enable).map(rounded),
        enable_count: enable.len(),
        overall: median(&overall).map(rounded),
        overall_count: overall.len(),
    };
    Ok((medians, rows.len() - kept.len()))
}

pub fn csv(list: &[CornerMedians]) -> String {
    let mut text = format!("{}\n", HEADER);
    for medians in list {
        text.push_str(&medians.line());
        text.push('\n');
    }
    text
}

/// Rows of medians.csv with their lines. The passes column must agree with the medians.
pub fn read(text: &str, file: &Path) -> Result<Vec<(CornerMedians, usize)>, String> {
    let mut found: Vec<(CornerMedians, usize)> = Vec::new();
    for (number, fields) in csv_records(text, file, HEADER)? {
        let fail = |message: String| format!("{}:{}: {}", file.display(), number, message);
        let column = |at: usize| HEADER.split(',').nth(at).unwrap_or("");
        let percent = |at: usize| match fields[at] {
            "" => Ok(None),
            text => text
                .parse::<f64>()
                .ok()
                .filter(|value| value.is_finite() && *value >= 0.0)
                .map(Some)
                .ok_or_else(|| fail(format!("{} is `{}`, not a percentage", column(at), text))),
        };
        let count = |at: usize| {
            fields[at].parse::<usize>().map_err(|_| fail(format!("{} is `{}`, not a count", column(at), fields[at])))
        };
        let medians = CornerMedians {
            corner: fields[0].to_string(),
            enable: percent(1)?,
            enable_count: count(2)?,
            overall: percent(3)?,
            overall_count: count(4)?,
        };
        if !plain_word(&medians.corner) {
            return Err(fail(format!("corner `{}` is no plain name", medians.corner)));
        }
        if medians.enable.is_none() != (medians.enable_count == 0)
            || medians.overall.is_none() != (medians.overall_count == 0)
        {
            return Err(fail("a median is given without rows or missing with rows".to_string()));
        }
        let passes = match fields[5] {
            "true" => true,
            "false" => false,
            other => return Err(fail(format!("passes is `{}`, not true or false", other))),
        };
        if passes != medians.passes() {
            return Err(fail(format!("passes is {} but the medians say {}", passes, medians.passes())));
        }
        if let Some((_, first)) = found.iter().find(|(other, _)| other.corner == medians.corner) {
            return Err(fail(format!("corner {} is given again, first on line {}", medians.corner, first)));
        }
        found.push((medians, number));
    }
    Ok(found)
}

// command

/// Writes medians.csv for every corner with a reference CSV, less the rows of removed arcs. Only an
/// unreadable input fails: a median above the bound is written as passes=false.
pub fn medians(references: &[PathBuf], removed_paths: &[PathBuf], out: &Path) -> Result<String, String> {
    if references.is_empty() {
        return Err("no reference CSV given".to_string());
    }
    let removed = removed(removed_paths)?;
    let mut by_corner: BTreeMap<String, (CornerMedians, usize)> = BTreeMap::new();
    for path in references {
        let corner = corner_of(path)?;
        let rows = reference_rows(&read_text(path)?, path)?;
        let found = corner_medians(&corner, &rows, &removed, path)?;
        if by_corner.insert(corner.clone(), found).is_some() {
            return Err(format!("two reference CSVs are given for corner {}", corner));
        }
    }

    let list: Vec<CornerMedians> = by_corner.values().map(|(medians, _)| medians.clone()).collect();
    if let Some(parent) = out.parent() {
        fs::create_dir_all(parent).map_err(|error| format!("{}: {}", parent.display(), error))?;
    }
    fs::write(out, csv(&list)).map_err(|error| format!("{}: {}", out.display(), error))?;

    let mut text = String::new();
    for (medians, left_out) in by_corner.values() {
        let verdict = if medians.passes() { "passes" } else { "fails" };
        let _ = writeln!(
            text,
            "{}: {} ({} and {} rows), {} rows of removed arcs left out, {} the bound of {} %",
            medians.corner,
            medians.words(),
            medians.enable_count,
            medians.overall_count,
            left_out,
            verdict,
            LIMIT_PCT
        );
    }
    let failing = list.iter().filter(|medians| !medians.passes()).count();
    let _ = write!(text, "medians of {} corners, {} failing, CSV {}", list.len(), failing, out.display());
    Ok(text)
}

// signoff's reference CSV

pub const REFERENCE_HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps";

#[derive(Debug, Clone, PartialEq)]
pub struct Medians {
    /// percent
    pub enable: f64,
    pub enable_count: usize,
    /// percent
    pub overall: f64,
    pub overall_count: usize,
}

impl Medians {
    pub fn line(&self) -> String {
        format!(
            "enable-only median error: {:.3} % ({} entries); overall median error: {:.3} % ({} entries)",
            self.enable, self.enable_count, self.overall, self.overall_count
        )
    }
}

/// Middle value, or the mean of the two middle values of an even count.
pub fn median(values: &[f64]) -> Option<f64> {
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let count = sorted.len();
    match count {
        0 => None,
        _ if count % 2 == 1 => Some(sorted[count / 2]),
        _ => Some((sorted[count / 2 - 1] + sorted[count / 2]) / 2.0),
    }
}

/// One row of signoff's reference CSV, with its error against the kit in percent.
#[derive(Debug, Clone, PartialEq)]
pub struct ReferenceRow {
    pub cell: String,
    pub arc: String,
    pub timing_type: String,
    pub table: String,
    pub own_ps: f64,
    pub kit_ps: f64,
    pub error_pct: f64,
    pub line: usize,
}

pub fn reference_rows(text: &str, file: &Path) -> Result<Vec<ReferenceRow>, String> {
    let mut rows = Vec::new();
    for (line, fields) in csv_records(text, file, REFERENCE_HEADER)? {
        let fail = |message: String| format!("{}:{}: {}", file.display(), line, message);
        let number = |column: usize| {
            fields[column].trim().parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| {
                fail(format!(
                    "{} is `{}`, not a number",
                    REFERENCE_HEADER.split(',').nth(column).unwrap_or(""),
                    fields[column]
                ))
            })
        };
        let own = number(5)?;
        let kit = number(6)?;
        // the kit has negative delays at slow inputs, so the error is taken against |kit|
        if kit == 0.0 {
            return Err(fail(format!("kit_ps is {}, so no relative error can be formed", kit)));
        }
        rows.push(ReferenceRow {
            cell: fields[0].trim().to_string(),
            arc: fields[1].trim().to_string(),
            timing_type: fields[2].trim().to_string(),
            table: fields[3].trim().to_string(),
            own_ps: own,
            kit_ps: kit,
            error_pct: (own - kit).abs() / kit.abs() * 100.0,
            line,
        });
    }
    Ok(rows)
}

pub fn is_enable(row: &ReferenceRow) -> bool {
    row.timing_type == "three_state_enable"
}

pub fn reference_medians(text: &str, file: &Path) -> Result<Medians, String> {
    let rows = reference_rows(text, file)?;
    let overall: Vec<f64> = rows.iter().map(|row| row.error_pct).collect();
    let enable: Vec<f64> = rows.iter().filter(|row| is_enable(row)).map(|row| row.error_pct).collect();
    let enable_median = median(&enable).ok_or_else(|| format!("{}: no three_state_enable row", file.display()))?;
    let overall_median = median(&overall).expect("an enable row is a row");
    Ok(Medians {
        enable: enable_median,
        enable_count: enable.len(),
        overall: overall_median,
        overall_count: overall.len(),
    })
}

/// The medians line, or a failure when the enable-only median lies above `max` percent.
pub fn median_check(path: &Path, max: f64) -> Result<String, String> {
    let text = fs::read_to_string(path).map_err(|error| format!("{}: {}", path.display(), error))?;
    limit(&reference_medians(&text, path)?, max)
}

pub fn limit(medians: &Medians, max: f64) -> Result<String, String> {
    if !(max.is_finite() && max >= 0.0) {
        return Err(format!("--max {} is not a usable limit", max));
    }
    let line = medians.line();
    if medians.enable > max {
        return Err(format!(
            "{}\nenable-only median error {:.3} % lies above the limit of {} %",
            line, medians.enable, max
        ));
    }
    Ok(line)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::common::ArcKind;

    const CORNER: &str = "tt_025C_1v80";
    const FILE: &str = "reference.tt_025C_1v80.csv";

    fn rows(lines: &[&str]) -> Vec<ReferenceRow> {
        let text = format!("{}\n{}\n", REFERENCE_HEADER, lines.join("\n"));
        reference_rows(&text, Path::new(FILE)).unwrap()
    }

    fn of(lines: &[&str], removed: &BTreeSet<LeftOut>) -> CornerMedians {
        corner_medians(CORNER, &rows(lines), removed, Path::new(FILE)).unwrap().0
    }

    fn arc(cell: &str, corner: &str, kind: ArcKind, edge: Edge) -> LeftOut {
        LeftOut { cell: cell.to_string(), corner: corner.to_string(), kind, pin: None, edge }
    }

    fn enable(own: &str) -> String {
        format!("c,TE_B-Z,three_state_enable,cell_rise,0 0,{own},100")
    }

    fn input(own: &str) -> String {
        format!("c,A-Z,combinational,cell_fall,0 0,{own},100")
    }

    // inputs

    #[test]
    fn corner_comes_from_the_file_name() {
        assert_eq!(
            corner_of(Path::new("build/signoff/kit-first/models/reference.ss_100C_1v60.csv")),
            Ok("ss_100C_1v60".to_string())
        );
        for garbled in [
            "reference.csv",
            "reference..csv",
            "ref.tt_025C_1v80.csv",
            "reference.tt 025C.csv",
            "reference.tt_025C_1v80.txt",
            "",
        ] {
            assert!(corner_of(Path::new(garbled)).is_err(), "`{garbled}` was taken");
        }
    }

    #[test]
    fn reference_arcs_give_their_related_pin() {
        assert_eq!(related_of("TE_B-Z"), Some("TE_B"));
        assert_eq!(related_of("A-Z@TE_B"), Some("A"));
        assert_eq!(related_of("A"), None);
        assert_eq!(related_of("-Z"), None);
        assert_eq!(related_of("A-"), None);
        assert_eq!(edge_of_table("rise_transition"), Some(Edge::Rise));
        assert_eq!(edge_of_table("cell_fall"), Some(Edge::Fall));
        assert_eq!(edge_of_table("rise_constraint"), None);
    }

    // medians at the bound

    #[test]
    fn enable_median_just_past_the_bound_fails_the_corner() {
        let none = BTreeSet::new();
        let inside = of(&[&enable("125"), &input("101")], &none);
        assert_eq!((inside.enable, inside.overall), (Some(25.0), Some(13.0)));
        assert!(inside.passes());
        let past = of(&[&enable("125.001"), &input("101")], &none);
        assert_eq!(past.enable, Some(25.001));
        assert!(!past.passes());
        assert!(past.line().ends_with(",false"), "{}", past.line());
        // below the kit counts alike
        assert!(!of(&[&enable("74.999"), &input("101")], &none).passes());
        assert!(of(&[&enable("75"), &input("101")], &none).passes());
    }

    #[test]
    fn overall_median_just_past_the_bound_fails_the_corner() {
        let none = BTreeSet::new();
        // overall is the mean of the two middle errors: (1 + 49) / 2 and (1 + 49.002) / 2
        let inside = of(&[&enable("101"), &input("149"), &input("101"), &input("200")], &none);
        assert_eq!((inside.enable, inside.overall), (Some(1.0), Some(25.0)));
        assert!(inside.passes());
        let past = of(&[&enable("101"), &input("149.002"), &input("101"), &input("200")], &none);
        assert_eq!(past.overall, Some(25.001));
        assert!(!past.passes());
    }

    #[test]
    fn unequal_rows_give_one_median_in_either_order() {
        let none = BTreeSet::new();
        let forward = of(&[&enable("110"), &enable("140"), &input("102"), &input("90")], &none);
        let backward = of(&[&input("90"), &input("102"), &enable("140"), &enable("110")], &none);
        assert_eq!(forward, backward);
        assert_eq!((forward.enable, forward.enable_count), (Some(25.0), 2));
        assert_eq!((forward.overall, forward.overall_count), (Some(10.0), 4));
    }

    // removed arcs

    #[test]
    fn rows_of_removed_arcs_are_left_out() {
        let lines = [
            "c,TE_B-Z,three_state_enable,cell_rise,0 0,190,100",
            "c,TE_B-Z,three_state_enable,rise_transition,1 0,180,100",
            "c,TE_B-Z,three_state_enable,cell_fall,0 0,110,100",
            "c,TE_B-Z,three_state_enable,fall_transition,0 0,112,100",
            "c,A-Z,combinational,cell_rise,0 0,150,100",
            "d,TE_B-Z,three_state_enable,cell_rise,0 0,170,100",
        ];
        let all = of(&lines, &BTreeSet::new());
        assert_eq!((all.enable, all.enable_count), (Some(70.0), 5));
        assert!(!all.passes());

        let removed = BTreeSet::from([
            arc("c", CORNER, ArcKind::ThreeStateEnable, Edge::Rise),
            arc("d", "ss_100C_1v60", ArcKind::ThreeStateEnable, Edge::Rise),
        ]);
        let (pruned, left_out) = corner_medians(CORNER, &rows(&lines), &removed, Path::new(FILE)).unwrap();
        assert_eq!(left_out, 2, "d is removed at another corner only");
        assert_eq!((pruned.enable, pruned.enable_count), (Some(12.0), 3));
        assert_eq!((pruned.overall, pruned.overall_count), (Some(31.0), 4));

        let every = BTreeSet::from([
            arc("c", CORNER, ArcKind::ThreeStateEnable, Edge::Rise),
            arc("c", CORNER, ArcKind::ThreeStateEnable, Edge::Fall),
            arc("d", CORNER, ArcKind::ThreeStateEnable, Edge::Rise),
        ]);
        let bare = of(&lines, &every);
        assert_eq!((bare.enable, bare.enable_count, bare.overall_count), (None, 0, 1));
        assert!(!bare.passes(), "a corner with no enable row left cannot pass");
        assert_eq!(bare.line(), "tt_025C_1v80,,0,50.000,1,false");
    }

    // garbled inputs

    #[test]
    fn garbled_reference_rows_fail() {
        let none = BTreeSet::new();
        let fails = |line: &str, wanted: &str| {
            let error = corner_medians(CORNER, &rows(&[&enable("101"), line]), &none, Path::new(FILE)).unwrap_err();
            assert!(error.contains(&format!("{FILE}:3: ")) && error.contains(wanted), "`{error}` lacks `{wanted}`");
        };
        fails("c,TE_B-Z,three_state_enable,rise_constraint,0 0,101,100", "table `rise_constraint`");
        fails("c,TE_B,three_state_enable,cell_rise,0 0,101,100", "arc `TE_B`");
        let text =
            format!("{}\n{}\nc,TE_B-Z,three_state_enable,cell_rise,0 0,1o1,100\n", REFERENCE_HEADER, enable("101"));
        assert!(reference_rows(&text, Path::new(FILE)).unwrap_err().contains("own_ps is `1o1`"));
    }

    fn removed_file(folder: &Path, text: &str) -> PathBuf {
        let path = folder.join("removed.csv");
        fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn garbled_or_missing_inputs_fail_the_command() {
        let folder = std::env::temp_dir().join(format!("zone-drift-medians-garbled-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let reference = folder.join(FILE);
        fs::write(&reference, format!("{}\n{}\n", REFERENCE_HEADER, enable("101"))).unwrap();
        let removed = removed_file(&folder, &format!("{}\n", misses::HEADER));
        let out = folder.join("reports/medians.csv");
        let fails = |references: &[PathBuf], removed: &[PathBuf], wanted: &str| {
            let error = medians(references, removed, &out).unwrap_err();
            assert!(error.contains(wanted), "`{error}` lacks `{wanted}`");
            assert!(!out.exists());
        };
        fails(&[], std::slice::from_ref(&removed), "no reference CSV");
        fails(&[folder.join("reference.ss_100C_1v60.csv")], std::slice::from_ref(&removed), "cannot read");
        fails(&[reference.clone(), reference.clone()], std::slice::from_ref(&removed), "two reference CSVs");
        fails(std::slice::from_ref(&reference), &[folder.join("absent.csv")], "absent.csv: cannot read");
        let garbled = removed_file(
            &folder,
            &format!("{}\nc,{CORNER},three_state_enable,up,delay,0.1,0.0069,95.2,72.6,31.1,signoff\n", misses::HEADER),
        );
        fails(std::slice::from_ref(&reference), &[garbled], "removed.csv:2: edge");
        let other = folder.join("medians.tt_025C_1v80.csv");
        fs::copy(&reference, &other).unwrap();
        fails(&[other], &[], "not named reference.CORNER.csv");
        fs::write(&reference, "cell,arc\n").unwrap();
        fails(std::slice::from_ref(&reference), &[], ":1: header");
        fs::remove_dir_all(&folder).unwrap();
    }

    // medians.csv

    #[test]
    fn command_writes_one_row_per_corner_and_fails_none() {
        let folder = std::env::temp_dir().join(format!("zone-drift-medians-run-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let typical = folder.join("reference.tt_025C_1v80.csv");
        let slow = folder.join("reference.ss_100C_1v60.csv");
        fs::write(&typical, format!("{}\n{}\n{}\n", REFERENCE_HEADER, enable("190"), enable("110"))).unwrap();
        fs::write(&slow, format!("{}\n{}\n{}\n", REFERENCE_HEADER, enable("130"), input("101"))).unwrap();
        let removed = removed_file(
            &folder,
            &format!(
                "{}\nc,{CORNER},three_state_enable,rise,delay,0.100000,0.006900,95.2000,72.6000,31.129,signoff\n",
                misses::HEADER
            ),
        );
        let out = folder.join("reports/medians.csv");
        let summary = medians(&[typical.clone(), slow.clone()], std::slice::from_ref(&removed), &out).unwrap();
        assert!(summary.ends_with(&format!("medians of 2 corners, 2 failing, CSV {}", out.display())), "{summary}");
        let text = fs::read_to_string(&out).unwrap();
        assert_eq!(
            text,
            format!("{HEADER}\nss_100C_1v60,30.000,1,15.500,2,false\ntt_025C_1v80,,0,,0,false\n"),
            "every row of the typical corner is of the removed arc"
        );
        let read = read(&text, &out).unwrap();
        assert_eq!(read.len(), 2);
        assert_eq!((read[0].0.enable, read[0].1), (Some(30.0), 2));
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn medians_csv_reads_back_with_the_same_verdict() {
        let list = [
            CornerMedians {
                corner: CORNER.to_string(),
                enable: Some(25.0),
                enable_count: 3,
                overall: Some(12.5),
                overall_count: 9,
            },
            CornerMedians {
                corner: "ss_100C_1v60".to_string(),
                enable: Some(25.001),
                enable_count: 3,
                overall: Some(12.5),
                overall_count: 9,
            },
        ];
        let text = csv(&list);
        let read = read(&text, Path::new("medians.csv")).unwrap();
        assert_eq!(read.iter().map(|(medians, _)| medians.clone()).collect::<Vec<_>>(), list.to_vec());
        assert_eq!((read[0].0.passes(), read[1].0.passes()), (true, false));
    }

    #[test]
    fn garbled_medians_csv_fails() {
        let good = "tt_025C_1v80,12.000,3,10.000,9,true";
        let fails = |line: &str, wanted: &str| {
            let error = read(&format!("{HEADER}\n{good}\n{line}\n"), Path::new("medians.csv")).unwrap_err();
            assert!(error.contains(wanted), "`{error}` lacks `{wanted}`");
        };
        fails("ss_100C_1v60,25.001,3,10.000,9,true", "passes is true but the medians say false");
        fails("ss_100C_1v60,25.000,3,10.000,9,false", "passes is false but the medians say true");
        fails("ss_100C_1v60,12.000,3,10.000,9,yes", "not true or false");
        fails("ss_100C_1v60,1z,3,10.000,9,true", "enable_pct is `1z`");
        fails("ss_100C_1v60,-1,3,10.000,9,true", "enable_pct is `-1`");
        fails("ss_100C_1v60,12.000,x,10.000,9,true", "enable_count is `x`");
        fails("ss_100C_1v60,,3,10.000,9,false", "without rows or missing with rows");
        fails("ss_100C_1v60,12.000,3,10.000,9", "5 columns");
        fails(good, "given again, first on line 2");
        fails("ss 100C,12.000,3,10.000,9,true", "no plain name");
        let error = read("corner,passes\n", Path::new("medians.csv")).unwrap_err();
        assert!(error.contains(":1: header"), "{error}");
        assert!(read("", Path::new("medians.csv")).unwrap_err().contains("empty file"));
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]), Some(2.5));
        assert_eq!(median(&[7.0]), Some(7.0));
        assert_eq!(median(&[]), None);
    }

    #[test]
    fn median_of_unequal_values_in_both_orders() {
        assert_eq!(median(&[1.0, 3.0]), Some(2.0));
        assert_eq!(median(&[3.0, 1.0]), Some(2.0));
        assert_eq!(median(&[1.0, 9.0, 5.0]), Some(5.0));
        assert_eq!(median(&[9.0, 5.0, 1.0]), Some(5.0));
    }

    fn check_case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/check").join(name)
    }

    fn reference_text(lines: &[&str]) -> String {
        format!("{}\n{}\n", REFERENCE_HEADER, lines.join("\n"))
    }

    #[test]
    fn medians_of_the_case_file() {
        let line = median_check(&check_case("reference.csv"), 25.0).unwrap();
        assert_eq!(line, "enable-only median error: 10.000 % (3 entries); overall median error: 7.500 % (6 entries)");
    }

    #[test]
    fn own_value_above_or_below_the_kit_counts_alike() {
        let above = reference_medians(
            &reference_text(&[
                "c,TE-Z,three_state_enable,cell_rise,0 0,120,100",
                "c,TE-Z,three_state_enable,cell_fall,0 0,90,100",
            ]),
            Path::new("above.csv"),
        )
        .unwrap();
        let below = reference_medians(
            &reference_text(&[
                "c,TE-Z,three_state_enable,cell_fall,0 0,90,100",
                "c,TE-Z,three_state_enable,cell_rise,0 0,120,100",
            ]),
            Path::new("below.csv"),
        )
        .unwrap();
        assert_eq!(above, below);
        assert!((above.enable - 15.0).abs() < 1e-9);
        assert_eq!(above.enable_count, 2);
        assert_eq!(above.overall_count, 2);
    }

    #[test]
    fn median_just_past_and_just_inside_the_limit() {
        let of = |own: &str| {
            reference_medians(
                &reference_text(&[&format!("c,TE-Z,three_state_enable,cell_rise,0 0,{own},100")]),
                Path::new("limit.csv"),
            )
            .unwrap()
        };
        assert!(limit(&of("125.001"), 25.0).is_err());
        assert!(limit(&of("124.999"), 25.0).is_ok());
        assert!(limit(&of("74.999"), 25.0).is_err());
        assert!(limit(&of("75.001"), 25.0).is_ok());
        let error = limit(&of("140"), 25.0).unwrap_err();
        assert!(error.starts_with("enable-only median error: 40.000 % (1 entries)"), "{error}");
        assert!(limit(&of("100"), f64::NAN).is_err());
        assert!(limit(&of("100"), -1.0).is_err());
    }

    #[test]
    fn only_enable_rows_count_for_the_limit() {
        let mixed = reference_medians(
            &reference_text(&[
                "c,A-Z,combinational,cell_rise,0 0,300,100",
                "c,A-Z,combinational,cell_fall,0 0,300,100",
                "c,TE-Z,three_state_enable,cell_rise,0 0,101,100",
            ]),
            Path::new("mixed.csv"),
        )
        .unwrap();
        assert!((mixed.enable - 1.0).abs() < 1e-9);
        assert!((mixed.overall - 200.0).abs() < 1e-9);
        assert!(limit(&mixed, 25.0).is_ok());
    }

    #[test]
    fn negative_kit_delays_are_taken_against_their_magnitude() {
        let text = reference_text(&[
            "c,TE-Z,three_state_enable,cell_rise,0 0,101,100",
            "c,TE-Z,three_state_enable,cell_fall,6 0,-30,-20",
        ]);
        let found = reference_medians(&text, Path::new("negative.csv")).unwrap();
        assert!((found.enable - 25.5).abs() < 1e-9, "{}", found.enable);
        let swapped = reference_text(&[
            "c,TE-Z,three_state_enable,cell_fall,6 0,-20,-30",
            "c,TE-Z,three_state_enable,cell_rise,0 0,101,100",
        ]);
        let found = reference_medians(&swapped, Path::new("negative.csv")).unwrap();
        assert!((found.enable - (1.0 + 100.0 / 3.0) / 2.0).abs() < 1e-9, "{}", found.enable);
    }

    #[test]
    fn garbled_reference_files_fail() {
        let file = Path::new("garbled.csv");
        let good = "c,TE-Z,three_state_enable,cell_rise,0 0,101,100";
        let fails = |text: &str, wanted: &str| {
            let error = reference_medians(text, file).unwrap_err();
            assert!(error.contains(wanted), "`{error}` lacks `{wanted}`");
        };
        fails(&reference_text(&[good, "c,TE-Z,three_state_enable,cell_rise,0 0,101"]), ":3: 6 columns");
        fails(&reference_text(&[good, "c,TE-Z,three_state_enable,cell_rise,0 0,101,100,7"]), ":3: 8 columns");
        fails(&reference_text(&[good, ""]), ":3: 1 columns");
        fails(&reference_text(&[good, "c,TE-Z,three_state_enable,cell_rise,0 0,1o1,100"]), "own_ps is `1o1`");
        fails(&reference_text(&[good, "c,TE-Z,three_state_enable,cell_rise,0 0,101,"]), "kit_ps is ``");
        fails(&reference_text(&[good, "c,TE-Z,three_state_enable,cell_rise,0 0,nan,100"]), "own_ps");
        fails(&reference_text(&[good, "c,TE-Z,three_state_enable,cell_rise,0 0,101,inf"]), "kit_ps");
        fails(&reference_text(&[good, "c,TE-Z,three_state_enable,cell_rise,0 0,101,0"]), "kit_ps is 0");
        fails(&reference_text(&["c,A-Z,combinational,cell_rise,0 0,101,100"]), "no three_state_enable row");
        fails(&format!("{REFERENCE_HEADER}\n"), "no three_state_enable row");
        fails("cell,arc,table,index,own_ps,kit_ps\n", ":1: header");
        fails("", "empty file");
        let error = median_check(&check_case("absent.csv"), 25.0).unwrap_err();
        assert!(error.contains("absent.csv"), "{error}");
    }
}
