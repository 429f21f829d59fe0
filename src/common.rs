use std::fmt;
use std::path::Path;

use serde::{Deserialize, Serialize};

/// The output pin of every gate, which is never three-state.
pub const GATE_OUTPUT: &str = "Y";

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn from_name(name: &str) -> Option<Edge> {
        [Edge::Rise, Edge::Fall].into_iter().find(|edge| edge.name() == name)
    }

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.name())
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum ArcKind {
    Combinational,
    ThreeStateEnable,
    ThreeStateDisable,
}

impl ArcKind {
    /// Liberty's timing_type; a combinational arc has none.
    pub fn timing_type(self) -> Option<&'static str> {
        match self {
            ArcKind::Combinational => None,
            ArcKind::ThreeStateEnable => Some("three_state_enable"),
            ArcKind::ThreeStateDisable => Some("three_state_disable"),
        }
    }

    /// Sense of the arc into Z for a driver's polarity: the enable arc follows the enable's
    /// active level, and the disable arc the other way.
    pub fn sense(self, inverting: bool, enable_level: Level) -> Sense {
        let positive = match self {
            ArcKind::Combinational => !inverting,
            ArcKind::ThreeStateEnable => enable_level == Level::High,
            ArcKind::ThreeStateDisable => enable_level == Level::Low,
        };
        if positive {
            Sense::PositiveUnate
        } else {
            Sense::NegativeUnate
        }
    }

    pub fn from_name(name: &str) -> Option<ArcKind> {
        [ArcKind::Combinational, ArcKind::ThreeStateEnable, ArcKind::ThreeStateDisable]
            .into_iter()
            .find(|kind| kind.name() == name)
    }

    pub fn name(self) -> &'static str {
        match self {
            ArcKind::Combinational => "combinational",
            ArcKind::ThreeStateEnable => "three_state_enable",
            ArcKind::ThreeStateDisable => "three_state_disable",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
}

impl Sense {
    pub fn name(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
        }
    }
}

/// Level at which an enable pin turns the driver on.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Level {
    High,
    Low,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    /// section of the model library: tt, ff, ss, sf or fs
    pub process: String,
    /// degrees Celsius
    pub temp: f64,
    /// volts
    pub vdd: f64,
}

/// A two-dimensional lookup table in SI units (seconds, farads).
/// values[i][j] belongs to index_1[i] and index_2[j].
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// Liberty's `scalar` table: one value and no index.
    pub fn scalar(value: f64) -> Table {
        Table { index_1: Vec::new(), index_2: Vec::new(), values: vec![vec![value]] }
    }

    pub fn is_scalar(&self) -> bool {
        self.index_1.is_empty() && self.index_2.is_empty() && self.values.len() == 1 && self.values[0].len() == 1
    }

    pub fn check(&self) -> Result<(), String> {
        check_axis("index_1", &self.index_1)?;
        check_axis("index_2", &self.index_2)?;

        if self.values.len() != self.index_1.len() {
            return Err(format!(
                "table has {} rows of values for {} index_1 points",
                self.values.len(),
                self.index_1.len()
            ));
        }
        for (i, row) in self.values.iter().enumerate() {
            if row.len() != self.index_2.len() {
                return Err(format!(
                    "row {i} of the table has {} values for {} index_2 points",
                    row.len(),
                    self.index_2.len()
                ));
            }
            if let Some(j) = row.iter().position(|v| !v.is_finite()) {
                return Err(format!("table value [{i}][{j}] is {}", row[j]));
            }
        }
        Ok(())
    }
}

pub fn check_axis(name: &str, index: &[f64]) -> Result<(), String> {
    if index.len() < 2 {
        return Err(format!("{name} has {} point(s), at least 2 are needed", index.len()));
    }
    if let Some(k) = index.iter().position(|v| !v.is_finite()) {
        return Err(format!("{name}[{k}] is {}", index[k]));
    }
    if let Some(k) = index.windows(2).position(|pair| pair[1] <= pair[0]) {
        return Err(format!("{name} is not strictly increasing at {} ({:e} then {:e})", k + 1, index[k], index[k + 1]));
    }
    Ok(())
}

/// A Liberty unit such as time_unit "1ns" (multiplier 1, symbol "ns", si 1e-9)
/// or capacitive_load_unit (1, "pf") (multiplier 1, symbol "pf", si 1e-12).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Unit {
    pub multiplier: f64,
    pub symbol: String,
    pub si: f64,
}

/// What the kit Liberty's header says about thresholds, slew derate and units.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct KitHeader {
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub time_unit: Unit,
    pub voltage_unit: Unit,
    pub current_unit: Unit,
    pub pulling_resistance_unit: Unit,
    pub leakage_power_unit: Unit,
    pub capacitive_load_unit: Unit,
}

/// SHA-256 of bytes in lower-case hex, as signoff lists its inputs and the cache keys its points.
pub fn sha256(bytes: &[u8]) -> String {
    use sha2::{Digest, Sha256};
    Sha256::digest(bytes).iter().map(|byte| format!("{:02x}", byte)).collect()
}

impl KitHeader {
    /// Thresholds and slew derate, the header figures that enter every point's deck text.
    pub fn measures(&self) -> [f64; 9] {
        [
            self.input_threshold_pct_rise,
            self.input_threshold_pct_fall,
            self.output_threshold_pct_rise,
            self.output_threshold_pct_fall,
            self.slew_lower_threshold_pct_rise,
            self.slew_lower_threshold_pct_fall,
            self.slew_upper_threshold_pct_rise,
            self.slew_upper_threshold_pct_fall,
            self.slew_derate_from_library,
        ]
    }
}

/// The sky130_fd_sc_hd typical header (50 % delay, 20 and 80 % slew, derate 1, ns, V, mA, kohm, nW, pf), for unit tests.
/// A count with its noun, singular for one.
pub fn count(number: usize, one: &str, many: &str) -> String {
    format!("{number} {}", if number == 1 { one } else { many })
}

/// A cell, corner or pin name as it stands in a signoff item or a CSV field.
pub fn plain_word(text: &str) -> bool {
    !text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '-' | '.'))
}

/// The records of a CSV whose first line must be `header`, each with its line number and fields.
/// A record with another count of fields than the header fails.
pub fn csv_records<'a>(text: &'a str, file: &Path, header: &str) -> Result<Vec<(usize, Vec<&'a str>)>, String> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, first)) if first.trim_end_matches('\r') == header => {}
        Some((_, first)) => return Err(format!("{}:1: header is `{}`, expected `{}`", file.display(), first, header)),
        None => return Err(format!("{}: empty file", file.display())),
    }
    let columns = header.split(',').count();
    let mut records = Vec::new();
    for (index, line) in lines {
        let fields: Vec<&str> = line.trim_end_matches('\r').split(',').collect();
        if fields.len() != columns {
            return Err(format!("{}:{}: {} columns, expected {}", file.display(), index + 1, fields.len(), columns));
        }
        records.push((index + 1, fields));
    }
    Ok(records)
}

#[cfg(test)]
pub(crate) fn sky130_header() -> KitHeader {
    let unit = |symbol: &str, si: f64| Unit { multiplier: 1.0, symbol: symbol.to_string(), si };
    KitHeader {
        input_threshold_pct_rise: 50.0,
        input_threshold_pct_fall: 50.0,
        output_threshold_pct_rise: 50.0,
        output_threshold_pct_fall: 50.0,
        slew_lower_threshold_pct_rise: 20.0,
        slew_lower_threshold_pct_fall: 20.0,
        slew_upper_threshold_pct_rise: 80.0,
        slew_upper_threshold_pct_fall: 80.0,
        slew_derate_from_library: 1.0,
        time_unit: unit("ns", 1e-9),
        voltage_unit: unit("V", 1.0),
        current_unit: unit("mA", 1e-3),
        pulling_resistance_unit: unit("kohm", 1e3),
        leakage_power_unit: unit("nW", 1e-9),
        capacitive_load_unit: unit("pf", 1e-12),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_threshold_and_the_derate_count_in_measures() {
        let base = sky130_header().measures();
        for index in 0..9 {
            let mut changed = base;
            changed[index] += 1.0;
            assert_ne!(base, changed);
        }
        let mut header = sky130_header();
        header.slew_derate_from_library = 0.5;
        assert_ne!(header.measures(), base);
        header.time_unit.si = 1e-12;
        assert_eq!(sky130_header().measures(), base);
    }

    #[test]
    fn csv_records_check_the_header_and_the_column_count() {
        let file = Path::new("case.csv");
        let records = csv_records("a,b\r\n1,2\r\n3,\n", file, "a,b").unwrap();
        assert_eq!(records, [(2, vec!["1", "2"]), (3, vec!["3", ""])]);
        assert_eq!(csv_records("a,b\n", file, "a,b").unwrap(), []);
        assert_eq!(csv_records("", file, "a,b").unwrap_err(), "case.csv: empty file");
        assert_eq!(csv_records("a,c\n", file, "a,b").unwrap_err(), "case.csv:1: header is `a,c`, expected `a,b`");
        assert_eq!(csv_records("a,b\n1,2\n1\n", file, "a,b").unwrap_err(), "case.csv:3: 1 columns, expected 2");
        assert_eq!(csv_records("a,b\n1,2,3\n", file, "a,b").unwrap_err(), "case.csv:2: 3 columns, expected 2");
    }
}
