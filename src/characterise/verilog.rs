use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use crate::characterise::refine::interpolate;
use crate::common::GATE_OUTPUT;
use crate::common::{ArcKind, Edge, Level, Table};
use crate::liberty::reader::{self, Cell, Library, Timing};
use crate::spec::Spec;

/// The grid entry whose delays the Verilog models carry: the fourth transition and the fourth
/// load of the cell's class, or the last where an axis is shorter.
pub const ENTRY: usize = 3;

/// A committed delay may lie this far from the one just taken, as the rebuilt check allows.
const SHARE: f64 = 0.01;
const ABSOLUTE_NS: f64 = 0.0005;

/// Where on a table the models take their delays: transition (s), and the load beyond the
/// output's own capacitance (F).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Entry {
    pub transition: f64,
    pub load: f64,
}

pub fn entry_of(spec: &Spec, cell: &str) -> Result<Entry, String> {
    let class = match (spec.driver(cell), spec.gate(cell)) {
        (Some(driver), _) => &driver.class,
        (None, Some(gate)) => &gate.class,
        (None, None) => return Err(format!("cell {} is no cell of {}", cell, spec.file.display())),
    };
    let grid = spec.grid(class);
    let pick = |axis: &[f64]| axis[ENTRY.min(axis.len() - 1)];
    Ok(Entry { transition: pick(&grid.transition_ns) * 1e-9, load: pick(&grid.load_pf) * 1e-12 })
}

/// A table's value at the entry, which must be one of its grid points.
fn value_at(table: &Table, x: f64, y: f64, what: &str) -> Result<f64, String> {
    let on = |axis: &[f64], value: f64| axis.iter().any(|point| (point - value).abs() <= 1e-4 * value.abs());
    if !on(&table.index_1, x) || !on(&table.index_2, y) {
        return Err(format!("{} has no grid point at {} ns and {} pF", what, x * 1e9, y * 1e12));
    }
    Ok(interpolate(table, x, y))
}

fn ns(value: f64) -> String {
    format!("{:.4}", value * 1e9)
}

/// The path delays of one cell: a driver's data path under its enable and its enable path with
/// the six transitions, or each input of a gate.
pub fn paths(cell: &Cell, entry: Entry, gate: bool) -> Result<Vec<String>, String> {
    let (inputs, reading) =
        if gate { (reader::gate_reading(cell)?.inputs, None) } else { (Vec::new(), Some(reader::reading(cell)?)) };
    let (output, own) = match &reading {
        Some(reading) => ("Z", [reading.z_rise, reading.z_fall]),
        None => (GATE_OUTPUT, [0.0, 0.0]),
    };
    let pin = cell.pin(output).ok_or_else(|| format!("cell {} has no pin {}", cell.name, output))?;
    let delay = |timing: &Timing, edge: Edge| -> Result<f64, String> {
        let (table, name) = match edge {
            Edge::Rise => (&timing.cell_rise, "cell_rise"),
            Edge::Fall => (&timing.cell_fall, "cell_fall"),
        };
        let what = format!("cell {} {} of the group from {}", cell.name, name, timing.related_pin);
        let table = table.as_ref().ok_or_else(|| format!("{} is missing, so its model has no delay", what))?;
        let load = entry.load + own[usize::from(edge == Edge::Fall)];
        value_at(table, entry.transition, load, &what)
    };
    let group = |kind: ArcKind, related: &str| -> Result<&Timing, String> {
        pin.timing
            .iter()
            .find(|timing| timing.related_pin == related && reader::arc_kind(timing.timing_type.as_deref()) == Ok(kind))
            .ok_or_else(|| format!("cell {} has no {} group from {}", cell.name, kind.name(), related))
    };
    let arrow = |timing: &Timing| if timing.timing_sense.as_deref() == Some("negative_unate") { "-=>" } else { "+=>" };

    let mut lines = Vec::new();
    let Some(reading) = reading else {
        for input in &inputs {
            let timing = group(ArcKind::Combinational, &input.pin)?;
            lines.push(format!(
                "({} {} {}) = ({}, {});",
                input.pin,
                arrow(timing),
                output,
                ns(delay(timing, Edge::Rise)?),
                ns(delay(timing, Edge::Fall)?)
            ));
        }
        return Ok(lines);
    };

    // a three-state path lists t01, t10, t0Z, tZ1, t1Z and tZ0; the enable moves Z only from or to Z
    let data = group(ArcKind::Combinational, &reading.input)?;
    let on = match reading.enable_level {
        Level::Low => format!("~{}", reading.enable),
        Level::High => reading.enable.clone(),
    };
    lines.push(format!(
        "if ({}) ({} {} Z) = ({}, {});",
        on,
        reading.input,
        arrow(data),
        ns(delay(data, Edge::Rise)?),
        ns(delay(data, Edge::Fall)?)
    ));
    let enable = group(ArcKind::ThreeStateEnable, &reading.enable)?;
    let disable = group(ArcKind::ThreeStateDisable, &reading.enable)?;
    let (to_one, to_zero) = (ns(delay(enable, Edge::Rise)?), ns(delay(enable, Edge::Fall)?));
    let (from_zero, from_one) = (ns(delay(disable, Edge::Rise)?), ns(delay(disable, Edge::Fall)?));
    lines.push(format!(
        "({} => Z) = ({}, {}, {}, {}, {}, {});",
        reading.enable, to_one, to_zero, from_zero, to_one, from_one, to_zero
    ));
    Ok(lines)
}

/// The specify block of a cell, which names the library and entry that it was taken from.
pub fn block(library: &str, entry: Entry, lines: &[String]) -> String {
    let mut text = String::from("    specify\n");
    let _ = writeln!(
        text,
        "        // delays of {} at {} ns and {} pF beyond the output's own, written by zone-drift specify",
        library,
        entry.transition * 1e9,
        entry.load * 1e12
    );
    for line in lines {
        let _ = writeln!(text, "        {}", line);
    }
    text.push_str("    endspecify\n");
    text
}

/// The model's text with its specify block replaced, or added before endmodule.
pub fn rewrite(text: &str, block: &str) -> Result<String, String> {
    if let (Some(start), Some(end)) = (text.find("    specify\n"), text.find("    endspecify\n")) {
        if end < start {
            return Err("endspecify comes before specify".to_string());
        }
        return Ok(format!("{}{}{}", &text[..start], block, &text[end + "    endspecify\n".len()..]));
    }
    if text.contains("specify") {
        return Err("the specify block is not laid out as the generator writes it".to_string());
    }
    let end = text.rfind("endmodule").ok_or_else(|| "no endmodule".to_string())?;
    Ok(format!("{}\n{}{}", text[..end].trim_end_matches('\n').to_string() + "\n", block, &text[end..]))
}

/// The delays of a specify block, in order; a block that holds none is an error.
pub fn delays(text: &str) -> Result<Vec<f64>, String> {
    let start = text.find("    specify\n").ok_or_else(|| "no specify block".to_string())?;
    let end = text.find("    endspecify\n").filter(|&end| end > start).ok_or_else(|| "no endspecify".to_string())?;
    let mut found = Vec::new();
    for line in text[start..end].lines().map(str::trim).filter(|line| line.contains(") = (")) {
        let list = line.rsplit_once(") = (").map(|(_, list)| list).unwrap_or_default();
        let list = list.strip_suffix(");").ok_or_else(|| format!("`{}` does not end in );", line))?;
        for word in list.split(',') {
            found.push(word.trim().parse::<f64>().map_err(|_| format!("`{}` in `{}` is no delay", word.trim(), line))?);
        }
    }
    if found.is_empty() {
        return Err("the specify block holds no delay".to_string());
    }
    Ok(found)
}

/// Whether a committed delay (ns) lies within 1 % or 0.5 ps of the one just taken.
pub fn agrees(committed: f64, taken: f64) -> bool {
    (committed - taken).abs() <= (SHARE * taken.abs()).max(ABSOLUTE_NS)
}

/// Writes, or with `check` compares, the specify block of each model under `folder` (CELL.v)
/// for every cell of the spec in the library.
pub fn specify(spec: &Spec, library_path: &Path, folder: &Path, check: bool) -> Result<String, String> {
    let library: Library = reader::read(library_path).map_err(|error| error.to_string())?;
    let mut problems = Vec::new();
    let mut done = 0;
    for cell in &library.cells {
        let gate = spec.gate(&cell.name).is_some();
        if spec.driver(&cell.name).is_none() && !gate {
            problems.push(format!("cell {} is no cell of {}", cell.name, spec.file.display()));
            continue;
        }
        let path = folder.join(format!("{}.v", cell.name));
        let result = (|| -> Result<(), String> {
            let entry = entry_of(spec, &cell.name)?;
            let lines = paths(cell, entry, gate)?;
            let text = fs::read_to_string(&path).map_err(|error| format!("cannot read: {}", error))?;
            let written = rewrite(&text, &block(&library.name, entry, &lines))?;
            if !check {
                return fs::write(&path, written).map_err(|error| error.to_string());
            }
            let (old, new) = (delays(&text)?, delays(&written)?);
            if old.len() != new.len() {
                return Err(format!("holds {} delays, the library gives {}", old.len(), new.len()));
            }
            for (old, new) in old.iter().zip(&new) {
                if !agrees(*old, *new) {
                    return Err(format!(
                        "holds {} ns where the library gives {} ns, outside {} % or {} ps; run make verilog",
                        old,
                        new,
                        SHARE * 100.0,
                        ABSOLUTE_NS * 1e3
                    ));
                }
            }
            Ok(())
        })();
        match result {
            Ok(()) => done += 1,
            Err(message) => problems.push(format!("{}: {}", path.display(), message)),
        }
    }
    if done == 0 && problems.is_empty() {
        problems.push(format!("{}: no cell of the spec", library_path.display()));
    }
    let verb = if check { "agree with" } else { "written from" };
    if problems.is_empty() {
        Ok(format!("specify: {} models {} {}", done, verb, library.name))
    } else {
        Err(problems.join("\n"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::common::{sky130_header, Corner, Sense};
    use crate::liberty::writer;

    // delays grow by 1 ps a step of either index, from `base` ps
    fn table(base: f64) -> Table {
        Table {
            index_1: vec![0.01e-9, 0.08e-9],
            index_2: vec![1e-15, 8e-15],
            values: vec![vec![base * 1e-12, (base + 1.0) * 1e-12], vec![(base + 2.0) * 1e-12, (base + 3.0) * 1e-12]],
        }
    }

    fn nand(fall: bool) -> Cell {
        let timing = |pin: &str, base: f64| writer::Timing {
            related_pin: pin.to_string(),
            sense: Sense::NegativeUnate,
            kind: ArcKind::Combinational,
            cell_rise: Some(table(base)),
            cell_fall: fall.then(|| table(base + 10.0)),
            rise_transition: Some(table(base)),
            fall_transition: fall.then(|| table(base + 10.0)),
        };
        let input = |name: &str| writer::Pin {
            name: name.to_string(),
            direction: writer::Direction::Input,
            capacitance: Some(writer::PinCapacitance { rise: 1e-15, fall: 1e-15 }),
            function: None,
            three_state: None,
            timing: Vec::new(),
        };
        let y = writer::Pin {
            name: GATE_OUTPUT.to_string(),
            direction: writer::Direction::Output,
            capacitance: None,
            function: Some("!(A&B)".to_string()),
            three_state: None,
            timing: vec![timing("A", 20.0), timing("B", 40.0)],
        };
        let cell = writer::Cell { name: "case_nand2".to_string(), area: 5.0, pins: vec![input("A"), input("B"), y] };
        let corner = Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), temp: 25.0, vdd: 1.8 };
        let header = sky130_header();
        let disable = writer::Disable { pull_ratio: 25.0, change_pct: 10.0 };
        let text = writer::merge(
            &writer::header("case", &header, &corner, &disable, "a test"),
            &writer::templates(&cell),
            &[],
            &[writer::cell(&cell, &header).unwrap()],
        );
        reader::parse(&text, Path::new("case.lib")).unwrap().cells.remove(0)
    }

    #[test]
    fn a_gate_takes_each_input_at_the_entry() {
        let entry = Entry { transition: 0.08e-9, load: 8e-15 };
        let lines = paths(&nand(true), entry, true).unwrap();
        assert_eq!(lines, vec!["(A -=> Y) = (0.0230, 0.0330);", "(B -=> Y) = (0.0430, 0.0530);"]);
        let corner = Entry { transition: 0.01e-9, load: 1e-15 };
        assert_eq!(paths(&nand(true), corner, true).unwrap()[1], "(B -=> Y) = (0.0400, 0.0500);");
    }

    #[test]
    fn an_entry_off_the_grid_or_a_missing_table_fails() {
        for entry in [Entry { transition: 0.05e-9, load: 8e-15 }, Entry { transition: 0.08e-9, load: 5e-15 }] {
            let error = paths(&nand(true), entry, true).unwrap_err();
            assert!(error.contains("has no grid point"), "{}", error);
        }
        let error = paths(&nand(false), Entry { transition: 0.08e-9, load: 8e-15 }, true).unwrap_err();
        assert!(error.contains("cell_fall of the group from A is missing"), "{}", error);
        let error = paths(&nand(true), Entry { transition: 0.08e-9, load: 8e-15 }, false).unwrap_err();
        assert!(error.contains("no pin Z"), "{}", error);
    }

    const MODEL: &str = "module m (input A, output Y);\n    not (Y, A);\nendmodule\n";

    #[test]
    fn a_block_is_added_once_and_then_replaced() {
        let entry = Entry { transition: 0.08e-9, load: 8e-15 };
        let first = rewrite(MODEL, &block("case", entry, &["(A -=> Y) = (0.0230, 0.0330);".to_string()])).unwrap();
        assert!(first.contains("    not (Y, A);\n\n    specify\n"), "{}", first);
        assert!(first.ends_with("    endspecify\nendmodule\n"), "{}", first);
        let second = rewrite(&first, &block("case", entry, &["(A -=> Y) = (0.0250, 0.0350);".to_string()])).unwrap();
        assert_eq!(second.lines().filter(|line| line.trim() == "specify").count(), 1, "{}", second);
        assert_eq!(delays(&second).unwrap(), vec![0.025, 0.035]);
        assert!(rewrite("module m;\n  specify\n  endspecify\nendmodule\n", "").is_err());
        assert!(rewrite("module m;\n", "").unwrap_err().contains("no endmodule"));
    }

    #[test]
    fn garbled_or_empty_blocks_fail() {
        assert!(delays(MODEL).unwrap_err().contains("no specify block"));
        let empty = "    specify\n    endspecify\n";
        assert!(delays(empty).unwrap_err().contains("holds no delay"));
        let garbled = "    specify\n        (A -=> Y) = (0.02x, 0.03);\n    endspecify\n";
        assert!(delays(garbled).unwrap_err().contains("no delay"));
        let open = "    specify\n        (A -=> Y) = (0.02, 0.03;\n    endspecify\n";
        assert!(delays(open).unwrap_err().contains("does not end in );"));
    }

    #[test]
    fn a_committed_delay_agrees_within_one_percent_or_half_a_picosecond() {
        // 1 % of 0.2 ns is 2 ps, just inside and just past on both sides
        for (committed, taken, held) in
            [(0.20199, 0.2, true), (0.20201, 0.2, false), (0.19801, 0.2, true), (0.19799, 0.2, false)]
        {
            assert_eq!(agrees(committed, taken), held, "{} against {}", committed, taken);
        }
        // 0.5 ps where 1 % is less
        assert!(agrees(0.02049, 0.02));
        assert!(!agrees(0.02051, 0.02));
        assert!(!agrees(0.02, 0.02051));
    }
}
