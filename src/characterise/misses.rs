use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::characterise::direct::Quantity;
use crate::characterise::flow::ArcMiss;
use crate::characterise::refine::{LIMIT_ABS, LIMIT_PCT};
use crate::common::{csv_records, plain_word, ArcKind, Edge};

pub const HEADER: &str = "cell,corner,arc,edge,quantity,transition_ns,load_pf,table_ps,probe_ps,error_pct,source";

/// What found a miss: a refinement probe, a direct-run point or signoff's arcs check.
pub const SOURCES: [&str; 3] = ["probe", "direct", "signoff"];

/// One point beyond the bound, as a line of the CSV.
#[derive(Debug, Clone, PartialEq)]
pub struct Row<'a> {
    pub cell: &'a str,
    pub corner: &'a str,
    pub kind: ArcKind,
    /// a gate's related pin
    pub pin: Option<&'a str>,
    pub edge: Edge,
    pub quantity: Quantity,
    pub transition_ns: f64,
    pub load_pf: f64,
    pub table_ps: f64,
    pub probe_ps: f64,
    pub error_pct: f64,
    /// one of SOURCES
    pub source: &'static str,
}

pub fn csv(rows: &[Row]) -> String {
    let mut text = format!("{}\n", HEADER);
    for row in rows {
        let _ = writeln!(
            text,
            "{},{},{},{},{},{:.6},{:.6},{:.4},{:.4},{:.3},{}",
            row.cell,
            row.corner,
            arc_name(row.kind, row.pin),
            row.edge,
            row.quantity.name(),
            row.transition_ns,
            row.load_pf,
            row.table_ps,
            row.probe_ps,
            row.error_pct,
            row.source
        );
    }
    text
}

/// Every point beyond the bound of the arcs that a cell leaves out.
pub fn rows_of<'a>(cell: &'a str, corner: &'a str, misses: &'a [ArcMiss]) -> Vec<Row<'a>> {
    misses
        .iter()
        .map(|miss| Row {
            cell,
            corner,
            kind: miss.kind,
            pin: miss.related.as_deref(),
            edge: miss.edge,
            quantity: [Quantity::Delay, Quantity::Transition][miss.miss.quantity],
            transition_ns: miss.miss.x * 1e9,
            load_pf: miss.miss.y * 1e12,
            table_ps: miss.miss.table * 1e12,
            probe_ps: miss.miss.probe * 1e12,
            error_pct: miss.miss.error_pct,
            source: miss.source.name(),
        })
        .collect()
}

// reading

/// An arc that the project left out of its library.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct LeftOut {
    pub cell: String,
    pub corner: String,
    pub kind: ArcKind,
    /// a gate's related pin; a driver's arcs name none
    pub pin: Option<String>,
    pub edge: Edge,
}

impl LeftOut {
    /// CELL/CORNER/KIND/EDGE, or CELL/CORNER/KIND/PIN/EDGE for a gate.
    pub fn item(&self) -> String {
        format!("{}/{}/{}/{}", self.cell, self.corner, arc_name(self.kind, self.pin.as_deref()), self.edge)
    }
}

/// An arc's kind, and a gate's related pin after it.
pub fn arc_name(kind: ArcKind, pin: Option<&str>) -> String {
    match pin {
        Some(pin) => format!("{}/{}", kind.name(), pin),
        None => kind.name().to_string(),
    }
}

/// An arc written CELL/CORNER/KIND/EDGE, or CELL/CORNER/KIND/PIN/EDGE for a gate.
pub fn left_out(item: &str) -> Result<LeftOut, String> {
    let fields: Vec<&str> = item.split('/').collect();
    let (pin, edge) = match fields.len() {
        4 => (None, fields[3]),
        5 => (Some(fields[3]), fields[4]),
        _ => return Err(format!("`{}` is not CELL/CORNER/KIND/EDGE or CELL/CORNER/KIND/PIN/EDGE", item)),
    };
    for (field, what) in fields[..2].iter().chain(&pin).zip(["cell", "corner", "pin"]) {
        if !plain_word(field) {
            return Err(format!("{} `{}` is no plain name", what, field));
        }
    }
    Ok(LeftOut {
        cell: fields[0].to_string(),
        corner: fields[1].to_string(),
        kind: ArcKind::from_name(fields[2]).ok_or_else(|| {
            format!("kind `{}` is not combinational, three_state_enable or three_state_disable", fields[2])
        })?,
        pin: pin.map(str::to_string),
        edge: Edge::from_name(edge).ok_or_else(|| format!("edge `{}` is neither rise nor fall", edge))?,
    })
}

/// One line of a misses CSV as read back.
#[derive(Debug, Clone, PartialEq)]
pub struct Line {
    pub arc: LeftOut,
    pub quantity: Quantity,
    pub transition_ns: f64,
    pub load_pf: f64,
    pub table_ps: f64,
    pub probe_ps: f64,
    pub error_pct: f64,
    pub source: String,
    /// line number in its file
    pub line: usize,
}

/// Every line of a misses CSV.
pub fn lines(text: &str, file: &Path) -> Result<Vec<Line>, String> {
    let mut read = Vec::new();
    for (number, fields) in csv_records(text, file, HEADER)? {
        let fail = |message: String| format!("{}:{}: {}", file.display(), number, message);
        let item = format!("{}/{}/{}/{}", fields[0], fields[1], fields[2], fields[3]);
        let arc = left_out(&item).map_err(fail)?;
        let quantity = match fields[4] {
            "delay" => Quantity::Delay,
            "transition" => Quantity::Transition,
            other => return Err(fail(format!("quantity is `{}`, not delay or transition", other))),
        };
        if !SOURCES.contains(&fields[10]) {
            return Err(fail(format!("source is `{}`, not one of {}", fields[10], SOURCES.join(", "))));
        }
        // a direct-run point whose measure failed has no ngspice value and no error
        let mut numbers = [0.0; 5];
        for (column, ((number, field), name)) in
            numbers.iter_mut().zip(&fields[5..10]).zip(HEADER.split(',').skip(5)).enumerate()
        {
            let no_value = column >= 3 && *field == "NaN" && fields[10] == "direct";
            *number = field
                .parse::<f64>()
                .ok()
                .filter(|value| value.is_finite() || no_value)
                .ok_or_else(|| fail(format!("{} is `{}`, not a number", name, field)))?;
        }
        let [transition_ns, load_pf, table_ps, probe_ps, error_pct] = numbers;
        read.push(Line {
            arc,
            quantity,
            transition_ns,
            load_pf,
            table_ps,
            probe_ps,
            error_pct,
            source: fields[10].to_string(),
            line: number,
        });
    }
    Ok(read)
}

/// The arcs that a misses CSV lists, with the line of their first miss.
pub fn read(text: &str, file: &Path) -> Result<Vec<(LeftOut, usize)>, String> {
    let mut arcs: Vec<(LeftOut, usize)> = Vec::new();
    for line in lines(text, file)? {
        if !arcs.iter().any(|(other, _)| *other == line.arc) {
            arcs.push((line.arc, line.line));
        }
    }
    Ok(arcs)
}

/// The lines of a cell and corner's misses as the CSV holds them, at full precision.
pub fn lines_of(cell: &str, corner: &str, misses: &[ArcMiss]) -> Vec<Line> {
    rows_of(cell, corner, misses)
        .into_iter()
        .enumerate()
        .map(|(index, row)| Line {
            arc: LeftOut {
                cell: cell.to_string(),
                corner: corner.to_string(),
                kind: row.kind,
                pin: row.pin.map(str::to_string),
                edge: row.edge,
            },
            quantity: row.quantity,
            transition_ns: row.transition_ns,
            load_pf: row.load_pf,
            table_ps: row.table_ps,
            probe_ps: row.probe_ps,
            error_pct: row.error_pct,
            source: row.source.to_string(),
            line: index + 2,
        })
        .collect()
}

/// Each arc edge of the lines with its count of points and its worst point, by error over the
/// bound's tolerance; a point without an ngspice value is worse than any error.
pub fn by_edge<'a>(lines: impl IntoIterator<Item = &'a Line>) -> Vec<(&'a LeftOut, usize, &'a Line)> {
    let over = |line: &Line| {
        let tolerance = (LIMIT_PCT / 100.0 * line.probe_ps.abs()).max(LIMIT_ABS * 1e12);
        let over = (line.table_ps - line.probe_ps).abs() / tolerance;
        if over.is_nan() {
            f64::INFINITY
        } else {
            over
        }
    };
    let mut found: Vec<(&LeftOut, usize, &Line)> = Vec::new();
    for line in lines {
        match found.iter_mut().find(|(arc, _, _)| **arc == line.arc) {
            Some((_, count, worst)) => {
                *count += 1;
                if over(line) > over(worst) {
                    *worst = line;
                }
            }
            None => found.push((&line.arc, 1, line)),
        }
    }
    found.sort_by(|a, b| a.0.cmp(b.0));
    found
}

/// The arc edges of one cell and arc kind that the lines flag outside the bound.
pub fn flagged<'a>(lines: &'a [Line], cell: &str, kind: ArcKind) -> Vec<(&'a LeftOut, usize, &'a Line)> {
    by_edge(lines.iter().filter(|line| line.arc.cell == cell && line.arc.kind == kind))
}

/// A figure to four significant digits, without trailing zeros.
fn significant(value: f64) -> String {
    let rounded: f64 = format!("{:.3e}", value).parse().unwrap_or(value);
    format!("{}", rounded)
}

/// An arc edge outside the bound on one line of text, as the terminal, the reports, the libraries
/// and `zone-drift flagged` name it.
pub fn edge_text(arc: &LeftOut, count: usize, worst: &Line) -> String {
    let error = if worst.probe_ps.is_nan() {
        "without an ngspice value".to_string()
    } else {
        format!("{:.2} ps ({:.2} %)", (worst.table_ps - worst.probe_ps).abs(), worst.error_pct.abs())
    };
    let source = match worst.source.as_str() {
        "probe" => "refinement probe",
        "direct" => "direct run",
        _ => "signoff's arcs check",
    };
    format!(
        "{}: {} {} outside {} % or {} ps; worst {} on {} at {} ns, {} fF ({})",
        arc.item(),
        count,
        if count == 1 { "point" } else { "points" },
        LIMIT_PCT,
        LIMIT_ABS * 1e12,
        error,
        worst.quantity.name(),
        significant(worst.transition_ns),
        significant(worst.load_pf * 1e3),
        source
    )
}

/// Fails with a line for each arc edge of the cell and kind that a misses CSV flags outside the
/// bound; a file that cannot be read fails too.
pub fn check_flagged(paths: &[PathBuf], cell: &str, kind: ArcKind) -> Result<String, String> {
    if paths.is_empty() {
        return Err("no misses CSV given".to_string());
    }
    let mut read = Vec::new();
    for path in paths {
        let text = fs::read_to_string(path).map_err(|error| format!("{}: cannot read: {}", path.display(), error))?;
        read.extend(lines(&text, path)?);
    }
    let found = flagged(&read, cell, kind);
    if found.is_empty() {
        return Ok(format!(
            "no {} value of {} outside {} % or {} ps in {} misses CSVs",
            kind.name(),
            cell,
            LIMIT_PCT,
            LIMIT_ABS * 1e12,
            paths.len()
        ));
    }
    let lines: Vec<String> = found.iter().map(|(arc, count, worst)| edge_text(arc, *count, worst)).collect();
    Err(lines.join("\n"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::flow::Source;
    use crate::characterise::refine::Miss;

    fn miss(kind: ArcKind, edge: Edge, quantity: usize, source: Source) -> ArcMiss {
        let miss = Miss {
            quantity,
            x: 0.02e-9,
            y: 0.00415e-12,
            table: 61.2e-12,
            probe: 64.9e-12,
            error_pct: -5.7011,
            error_abs: -3.7e-12,
        };
        ArcMiss { kind, related: None, edge, miss, source }
    }

    #[test]
    fn written_rows_read_back_as_their_arcs() {
        let misses = [
            miss(ArcKind::ThreeStateEnable, Edge::Rise, 0, Source::Probe),
            miss(ArcKind::ThreeStateEnable, Edge::Rise, 1, Source::Probe),
            miss(ArcKind::Combinational, Edge::Fall, 0, Source::Direct),
        ];
        let text = csv(&rows_of("case_buf", "tt_025C_1v80", &misses));
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], HEADER);
        assert_eq!(
            lines[2],
            "case_buf,tt_025C_1v80,three_state_enable,rise,transition,0.020000,0.004150,61.2000,64.9000,-5.701,probe"
        );
        assert!(lines[3].ends_with(",direct"));
        let arcs = read(&text, Path::new("written.csv")).unwrap();
        let found: Vec<(ArcKind, Edge, usize)> = arcs.iter().map(|(arc, line)| (arc.kind, arc.edge, *line)).collect();
        assert_eq!(found, [(ArcKind::ThreeStateEnable, Edge::Rise, 2), (ArcKind::Combinational, Edge::Fall, 4)]);
        assert_eq!(read(&csv(&[]), Path::new("none.csv")).unwrap(), []);
    }

    #[test]
    fn a_direct_miss_reads_back_as_its_arc() {
        let miss = ArcMiss {
            kind: ArcKind::ThreeStateEnable,
            related: None,
            edge: Edge::Fall,
            source: Source::Direct,
            miss: Miss {
                quantity: 1,
                x: 1.5e-9,
                y: 7.879e-15,
                table: 30.1e-12,
                probe: 32.4e-12,
                error_pct: 7.1,
                error_abs: 2.3e-12,
            },
        };
        let text = csv(&rows_of("cell", "tt_025C_1v80", &[miss]));
        assert!(
            text.ends_with(
                "cell,tt_025C_1v80,three_state_enable,fall,transition,1.500000,0.007879,30.1000,32.4000,7.100,direct\n"
            ),
            "{}",
            text
        );
        let arcs = read(&text, Path::new("cell.misses.csv")).unwrap();
        assert_eq!(arcs.len(), 1);
        let arc = LeftOut {
            cell: "cell".to_string(),
            corner: "tt_025C_1v80".to_string(),
            kind: ArcKind::ThreeStateEnable,
            pin: None,
            edge: Edge::Fall,
        };
        assert_eq!(arcs[0], (arc, 2));
    }

    #[test]
    fn a_gate_arc_names_its_input() {
        let item = "zd_case_nand2/tt_025C_1v80/combinational/B/rise";
        let arc = left_out(item).unwrap();
        assert_eq!(
            arc,
            LeftOut {
                cell: "zd_case_nand2".to_string(),
                corner: "tt_025C_1v80".to_string(),
                kind: ArcKind::Combinational,
                pin: Some("B".to_string()),
                edge: Edge::Rise,
            }
        );
        assert_eq!(arc.item(), item);
        let driver = "case_buf/tt_025C_1v80/three_state_enable/fall";
        assert_eq!(left_out(driver).unwrap().pin, None);
        assert_eq!(left_out(driver).unwrap().item(), driver);

        let fails = |item: &str, wanted: &str| {
            let error = left_out(item).unwrap_err();
            assert!(error.contains(wanted), "`{error}` lacks `{wanted}`");
        };
        let shape = "is not CELL/CORNER/KIND/EDGE or CELL/CORNER/KIND/PIN/EDGE";
        fails("zd_case_nand2/tt_025C_1v80/combinational/B/rise/more", shape);
        fails("zd_case_nand2/tt_025C_1v80/rise", shape);
        fails("zd_case_nand2/tt_025C_1v80/combinational/B C/rise", "pin `B C` is no plain name");
        fails("zd_case_nand2/tt_025C_1v80/combinational//rise", "pin `` is no plain name");
        fails("zd_case_nand2/tt_025C_1v80/combinational/B/up", "edge `up`");
        fails("zd_case_nand2/tt_025C_1v80/B/combinational/rise", "kind `B`");
    }

    #[test]
    fn a_gate_miss_reads_back_with_its_input() {
        let misses = [
            ArcMiss { related: Some("B".to_string()), ..miss(ArcKind::Combinational, Edge::Rise, 0, Source::Probe) },
            ArcMiss { related: Some("A".to_string()), ..miss(ArcKind::Combinational, Edge::Rise, 0, Source::Probe) },
        ];
        let text = csv(&rows_of("zd_case_nand2", "tt_025C_1v80", &misses));
        assert!(text.lines().nth(1).unwrap().starts_with("zd_case_nand2,tt_025C_1v80,combinational/B,rise,delay,"));
        let pins: Vec<Option<String>> =
            read(&text, Path::new("gate.csv")).unwrap().into_iter().map(|(arc, _)| arc.pin).collect();
        assert_eq!(pins, [Some("B".to_string()), Some("A".to_string())]);
    }

    #[test]
    fn garbled_misses_csv_fails() {
        let good = "c,k,combinational,rise,delay,0.02,0.004,61.2,64.9,-5.7,probe";
        let fails = |line: &str, wanted: &str| {
            let error = read(&format!("{HEADER}\n{good}\n{line}\n"), Path::new("garbled.csv")).unwrap_err();
            assert!(error.contains(wanted), "`{error}` lacks `{wanted}`");
        };
        fails("c,k,combinational,rise,delay,0.02,0.004,61.2,64.9,-5.7", "10 columns");
        fails("c,k,three_state_enabled,rise,delay,0.02,0.004,61.2,64.9,-5.7,probe", "three_state_enabled");
        fails("c,k,combinational,up,delay,0.02,0.004,61.2,64.9,-5.7,probe", "edge");
        fails("c,k,combinational,rise,slew,0.02,0.004,61.2,64.9,-5.7,probe", "quantity");
        fails("c,k,combinational,rise,delay,0.02,0.004,61.2,64.9,x,probe", "error_pct");
        fails("c,k,combinational,rise,delay,nan,0.004,61.2,64.9,-5.7,probe", "transition_ns");
        fails(",k,combinational,rise,delay,0.02,0.004,61.2,64.9,-5.7,probe", "cell");
        fails("c,k,combinational,rise,delay,0.02,0.004,61.2,64.9,-5.7,guess", "source");
        fails("", ":3: 1 columns");
        let error = read("", Path::new("empty.csv")).unwrap_err();
        assert!(error.contains("empty file"), "{error}");
        let error = read("cell,corner,arc\n", Path::new("header.csv")).unwrap_err();
        assert!(error.contains(":1: header"), "{error}");
    }

    fn flag_lines(errors: &[(&str, &str, &str, f64)]) -> Vec<Line> {
        let mut text = format!("{HEADER}\n");
        for (cell, kind, edge, error) in errors {
            let table = 100.0 + error;
            text.push_str(&format!("{cell},tt_025C_1v80,{kind},{edge},delay,0.05,0.0012,{table},100,{error},direct\n"));
        }
        lines(&text, Path::new("flag.csv")).unwrap()
    }

    #[test]
    fn flagged_edges_take_their_worst_error_in_either_order() {
        let enable = "three_state_enable";
        for errors in [[-60.1, 12.0, -3.0], [12.0, -3.0, -60.1]] {
            let mut rows = vec![("cell", enable, "rise", errors[0]), ("cell", enable, "rise", errors[1])];
            rows.push(("cell", enable, "rise", errors[2]));
            rows.push(("cell", enable, "fall", 7.5));
            rows.push(("cell", "combinational", "rise", 90.0));
            rows.push(("other", enable, "rise", 90.0));
            let read = flag_lines(&rows);
            let found = flagged(&read, "cell", ArcKind::ThreeStateEnable);
            let summary: Vec<(Edge, usize, f64)> =
                found.iter().map(|(arc, count, worst)| (arc.edge, *count, worst.error_pct)).collect();
            assert_eq!(summary, [(Edge::Rise, 3, -60.1), (Edge::Fall, 1, 7.5)]);
            let text = edge_text(found[0].0, found[0].1, found[0].2);
            assert_eq!(
                text,
                "cell/tt_025C_1v80/three_state_enable/rise: 3 points outside 5 % or 2 ps; worst 60.10 ps (60.10 %) \
                 on delay at 0.05 ns, 1.2 fF (direct run)"
            );
        }
        assert!(flagged(&flag_lines(&[("cell", "combinational", "fall", 9.0)]), "cell", ArcKind::ThreeStateEnable)
            .is_empty());

        // a direct-run point whose measure failed is the worst in either order
        let failed = format!("{HEADER}\ncell,tt,three_state_enable,rise,delay,0.05,0.0557,243.57,NaN,NaN,direct\n");
        let finite = "cell,tt,three_state_enable,rise,delay,0.1625,0.019,144.69,-124.73,216.008,direct\n";
        for text in [format!("{failed}{finite}"), format!("{HEADER}\n{finite}{}", &failed[HEADER.len() + 1..])] {
            let read = lines(&text, Path::new("failed.csv")).unwrap();
            let found = flagged(&read, "cell", ArcKind::ThreeStateEnable);
            assert_eq!(
                edge_text(found[0].0, found[0].1, found[0].2),
                "cell/tt/three_state_enable/rise: 2 points outside 5 % or 2 ps; worst without an ngspice value on \
                 delay at 0.05 ns, 55.7 fF (direct run)"
            );
        }
        // only a direct-run point may lack its value
        let probe = format!("{HEADER}\ncell,tt,three_state_enable,rise,delay,0.05,0.0557,243.57,NaN,NaN,probe\n");
        assert!(lines(&probe, Path::new("probe.csv")).unwrap_err().contains("probe_ps is `NaN`"));
        let table = format!("{HEADER}\ncell,tt,three_state_enable,rise,delay,0.05,0.0557,NaN,1.0,1.0,direct\n");
        assert!(lines(&table, Path::new("table.csv")).unwrap_err().contains("table_ps is `NaN`"));
    }

    #[test]
    fn check_fails_on_a_flag_and_on_a_missing_or_garbled_file() {
        let folder = std::env::temp_dir().join(format!("zd-flagged-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let clean = folder.join("clean.misses.csv");
        fs::write(
            &clean,
            format!("{HEADER}\ncell,tt_025C_1v80,combinational,fall,delay,1.5,0.0395,61.2,57.1,7.12,probe\n"),
        )
        .unwrap();
        let flag = folder.join("flag.misses.csv");
        fs::write(
            &flag,
            format!("{HEADER}\ncell,tt_025C_1v80,three_state_enable,fall,delay,1.5,0.0395,61.2,57.1,7.12,direct\n"),
        )
        .unwrap();
        let garbled = folder.join("garbled.misses.csv");
        fs::write(&garbled, "cell,corner\n").unwrap();

        let passed = check_flagged(&[clean.clone()], "cell", ArcKind::ThreeStateEnable).unwrap();
        assert_eq!(passed, "no three_state_enable value of cell outside 5 % or 2 ps in 1 misses CSVs");
        let error = check_flagged(&[clean.clone(), flag], "cell", ArcKind::ThreeStateEnable).unwrap_err();
        assert!(error.starts_with("cell/tt_025C_1v80/three_state_enable/fall: 1 point outside"), "{error}");
        let error = check_flagged(&[clean.clone(), garbled], "cell", ArcKind::ThreeStateEnable).unwrap_err();
        assert!(error.contains(":1: header"), "{error}");
        let error = check_flagged(&[folder.join("absent.csv")], "cell", ArcKind::ThreeStateEnable).unwrap_err();
        assert!(error.contains("cannot read"), "{error}");
        assert!(check_flagged(&[], "cell", ArcKind::ThreeStateEnable).is_err());
        fs::remove_dir_all(&folder).unwrap();
    }
}
