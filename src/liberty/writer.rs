use std::collections::BTreeSet;

use crate::common::{ArcKind, Corner, KitHeader, Sense, Table, Unit};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

impl Direction {
    pub fn name(self) -> &'static str {
        match self {
            Direction::Input => "input",
            Direction::Output => "output",
        }
    }
}

/// Pin capacitance in farads. Liberty's capacitance is the mean of the two.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PinCapacitance {
    pub rise: f64,
    pub fall: f64,
}

/// One timing group with its tables in SI units (seconds, farads).
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub sense: Sense,
    pub kind: ArcKind,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
}

impl Timing {
    fn tables(&self) -> [(&'static str, Option<&Table>); 4] {
        [
            ("cell_rise", self.cell_rise.as_ref()),
            ("rise_transition", self.rise_transition.as_ref()),
            ("cell_fall", self.cell_fall.as_ref()),
            ("fall_transition", self.fall_transition.as_ref()),
        ]
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub capacitance: Option<PinCapacitance>,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub timing: Vec<Timing>,
}

/// A cell with its area in square micrometres.
#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub pins: Vec<Pin>,
}

const POWER_PINS: [(&str, &str); 4] =
    [("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")];

/// Prints a value with 7 significant digits, as a plain decimal where that
/// stays short and with an exponent otherwise.
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    if !value.is_finite() {
        return value.to_string();
    }

    let scientific = format!("{:.6e}", value.abs());
    let (mantissa, exponent) = scientific.split_once('e').expect("exponent form");
    let exponent: i32 = exponent.parse().expect("exponent digits");
    let digits: String = mantissa.chars().filter(|c| c.is_ascii_digit()).collect();
    let sign = if value < 0.0 { "-" } else { "" };

    let text = if (0..7).contains(&exponent) {
        let (whole, fraction) = digits.split_at(exponent as usize + 1);
        join_decimal(whole, fraction)
    } else if (-5..0).contains(&exponent) {
        let fraction = "0".repeat((-exponent - 1) as usize) + &digits;
        join_decimal("0", &fraction)
    } else {
        let (lead, fraction) = digits.split_at(1);
        format!("{}e{}", join_decimal(lead, fraction), exponent)
    };
    format!("{sign}{text}")
}

fn join_decimal(whole: &str, fraction: &str) -> String {
    let fraction = fraction.trim_end_matches('0');
    if fraction.is_empty() {
        whole.to_string()
    } else {
        format!("{whole}.{fraction}")
    }
}

fn unit_text(unit: &Unit) -> String {
    format!("{}{}", unit.multiplier, unit.symbol)
}

pub fn header(name: &str, kit: &KitHeader, corner: &Corner, disable: &Disable, generator: &str) -> String {
    // the comment must stay one line and must not close early
    let comment = generator.replace("*/", "* /").replace(['\n', '\r'], " ");
    let thresholds = [
        ("input_threshold_pct_rise", kit.input_threshold_pct_rise),
        ("input_threshold_pct_fall", kit.input_threshold_pct_fall),
        ("output_threshold_pct_rise", kit.output_threshold_pct_rise),
        ("output_threshold_pct_fall", kit.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", kit.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", kit.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", kit.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", kit.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", kit.slew_derate_from_library),
    ];

    let mut lines = vec![
        format!("/* {comment} */"),
        format!("library (\"{name}\") {{"),
        "  technology (cmos);".to_string(),
        "  delay_model : table_lookup;".to_string(),
    ];

    // units
    for (attribute, unit) in [
        ("time_unit", &kit.time_unit),
        ("voltage_unit", &kit.voltage_unit),
        ("current_unit", &kit.current_unit),
        ("pulling_resistance_unit", &kit.pulling_resistance_unit),
        ("leakage_power_unit", &kit.leakage_power_unit),
    ] {
        lines.push(format!("  {attribute} : \"{}\";", unit_text(unit)));
    }
    lines.push(format!(
        "  capacitive_load_unit ({}, {});",
        kit.capacitive_load_unit.multiplier, kit.capacitive_load_unit.symbol
    ));

    // thresholds, written with every digit the kit gave
    for (attribute, value) in thresholds {
        lines.push(format!("  {attribute} : {value};"));
    }

    // disable bench, which a check of the disable tables must repeat
    lines.push(format!("  define ({PULL_RATIO}, library, float);"));
    lines.push(format!("  define ({CHANGE_PCT}, library, float);"));
    lines.push(format!("  {PULL_RATIO} : {};", disable.pull_ratio));
    lines.push(format!("  {CHANGE_PCT} : {};", disable.change_pct));

    // nominal corner
    lines.push("  nom_process : 1;".to_string());
    lines.push(format!("  nom_temperature : {};", corner.temp));
    lines.push(format!("  nom_voltage : {};", corner.vdd));
    for (rail, volts) in [("VPWR", corner.vdd), ("VPB", corner.vdd), ("VGND", 0.0), ("VNB", 0.0)] {
        lines.push(format!("  voltage_map ({rail}, {volts});"));
    }
    lines.push(format!("  operating_conditions (\"{}\") {{", corner.name));
    lines.push("    process : 1;".to_string());
    lines.push(format!("    temperature : {};", corner.temp));
    lines.push(format!("    voltage : {};", corner.vdd));
    lines.push("  }".to_string());
    lines.push(format!("  default_operating_conditions : \"{}\";", corner.name));

    lines.join("\n") + "\n"
}

/// Disable bench: the pull on Z as a multiple of the holding device's on-resistance, and
/// the change of Z (percent of vdd) from its held level that ends the delay.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Disable {
    pub pull_ratio: f64,
    pub change_pct: f64,
}

/// Library attributes that record the disable bench.
pub const PULL_RATIO: &str = "zd_disable_pull_ratio";
pub const CHANGE_PCT: &str = "zd_disable_change_pct";

fn template_name(rows: usize, columns: usize) -> String {
    format!("zd_delay_{rows}x{columns}")
}

fn placeholder_index(length: usize) -> String {
    (1..=length).map(|step| step.to_string()).collect::<Vec<_>>().join(", ")
}

pub fn templates(cell: &Cell) -> Vec<String> {
    let mut shapes = BTreeSet::new();
    for pin in &cell.pins {
        for timing in &pin.timing {
            for (_, table) in timing.tables() {
                if let Some(table) = table.filter(|table| !table.is_scalar()) {
                    shapes.insert((table.index_1.len(), table.index_2.len()));
                }
            }
        }
    }

    shapes
        .into_iter()
        .map(|(rows, columns)| {
            format!(
                "  lu_table_template ({}) {{ variable_1 : input_net_transition; \
                 variable_2 : total_output_net_capacitance; \
                 index_1 (\"{}\"); index_2 (\"{}\"); }}",
                template_name(rows, columns),
                placeholder_index(rows),
                placeholder_index(columns)
            )
        })
        .collect()
}

fn check_name(name: &str, what: &str) -> Result<(), String> {
    let valid = name.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if valid {
        Ok(())
    } else {
        Err(format!("{what} name {name:?} is not a plain identifier"))
    }
}

fn check_expression(expression: &str, what: &str) -> Result<(), String> {
    if expression.trim().is_empty() || expression.contains(['"', '\\', '\n', '\r']) {
        Err(format!("{what} {expression:?} cannot be written as a Liberty string"))
    } else {
        Ok(())
    }
}

fn convert(value: f64, unit: &Unit, what: &str) -> Result<String, String> {
    let scaled = value / unit.si;
    if scaled.is_finite() {
        Ok(number(scaled))
    } else {
        Err(format!("{what} is {value}, which is not a finite number of {}", unit_text(unit)))
    }
}

fn index_text(index: &[f64], unit: &Unit, what: &str) -> Result<String, String> {
    if index.is_empty() {
        return Err(format!("{what} is empty"));
    }
    let mut texts = Vec::with_capacity(index.len());
    for (position, &value) in index.iter().enumerate() {
        texts.push(convert(value, unit, &format!("{what}[{position}]"))?);
    }

    // compare the printed figures, because a reader sees only those
    for position in 1..texts.len() {
        let before: f64 = texts[position - 1].parse().expect("printed number");
        let after: f64 = texts[position].parse().expect("printed number");
        if after <= before {
            return Err(format!(
                "{what} does not increase at {position} ({} then {})",
                texts[position - 1],
                texts[position]
            ));
        }
    }
    Ok(texts.join(", "))
}

fn table_lines(group: &str, table: &Table, kit: &KitHeader, what: &str) -> Result<Vec<String>, String> {
    let what = format!("{what} {group}");
    if table.is_scalar() {
        let value = convert(table.values[0][0], &kit.time_unit, &format!("{what} value"))?;
        return Ok(vec![
            format!("        {group} (scalar) {{"),
            format!("          values (\"{value}\");"),
            "        }".to_string(),
        ]);
    }
    let index_1 = index_text(&table.index_1, &kit.time_unit, &format!("{what} index_1"))?;
    let index_2 = index_text(&table.index_2, &kit.capacitive_load_unit, &format!("{what} index_2"))?;

    if table.values.len() != table.index_1.len() {
        return Err(format!("{what} has {} rows for {} index_1 entries", table.values.len(), table.index_1.len()));
    }
    let mut rows = Vec::with_capacity(table.values.len());
    for (row, values) in table.values.iter().enumerate() {
        if values.len() != table.index_2.len() {
            return Err(format!(
                "{what} row {row} has {} values for {} index_2 entries",
                values.len(),
                table.index_2.len()
            ));
        }
        let mut texts = Vec::with_capacity(values.len());
        for (column, &value) in values.iter().enumerate() {
            texts.push(convert(value, &kit.time_unit, &format!("{what} value [{row}][{column}]"))?);
        }
        rows.push(format!("\"{}\"", texts.join(", ")));
    }

    let mut lines = vec![
        format!("        {group} ({}) {{", template_name(table.index_1.len(), table.index_2.len())),
        format!("          index_1 (\"{index_1}\");"),
        format!("          index_2 (\"{index_2}\");"),
    ];
    let last = rows.len() - 1;
    for (row, text) in rows.iter().enumerate() {
        let lead = if row == 0 { "          values (" } else { "                  " };
        let tail = if row == last { ");" } else { ", \\" };
        lines.push(format!("{lead}{text}{tail}"));
    }
    lines.push("        }".to_string());
    Ok(lines)
}

fn timing_lines(timing: &Timing, pin: &Pin, cell: &Cell, kit: &KitHeader) -> Result<Vec<String>, String> {
    let what = format!("cell {} pin {} timing from {}", cell.name, pin.name, timing.related_pin);

    let related = cell.pins.iter().find(|other| other.name == timing.related_pin);
    if !related.is_some_and(|other| other.direction == Direction::Input) {
        return Err(format!("{what}: the related pin is not an input of the cell"));
    }
    if timing.kind != ArcKind::Combinational && pin.three_state.is_none() {
        return Err(format!("{what}: a {} arc needs a three_state pin", timing.kind.name()));
    }
    if timing.kind == ArcKind::ThreeStateDisable {
        disable_transitions(timing).map_err(|message| format!("{what}: {message}"))?;
    }
    if timing.tables().iter().all(|(_, table)| table.is_none()) {
        return Err(format!("{what}: no table"));
    }

    let mut lines = vec![
        "      timing () {".to_string(),
        format!("        related_pin : \"{}\";", timing.related_pin),
        format!("        timing_sense : {};", timing.sense.name()),
    ];
    if let Some(kind) = timing.kind.timing_type() {
        lines.push(format!("        timing_type : {kind};"));
    }
    for (group, table) in timing.tables() {
        if let Some(table) = table {
            lines.extend(table_lines(group, table, kit, &what)?);
        }
    }
    lines.push("      }".to_string());
    Ok(lines)
}

/// A disable arc drives no edge, so each of its delay tables comes with a scalar 0 transition,
/// as in the kit's libraries. A transition table there would set Z's slew for every path through Z.
fn disable_transitions(timing: &Timing) -> Result<(), String> {
    for (delay, transition, edge) in
        [(&timing.cell_rise, &timing.rise_transition, "rise"), (&timing.cell_fall, &timing.fall_transition, "fall")]
    {
        match (delay, transition) {
            (None, None) => {}
            (Some(_), Some(table)) if table.is_scalar() && table.values[0][0] == 0.0 => {}
            (Some(_), Some(_)) => return Err(format!("a three_state_disable {edge}_transition must be scalar 0")),
            _ => {
                return Err(format!(
                    "a three_state_disable arc needs cell_{edge} and a scalar 0 {edge}_transition together"
                ))
            }
        }
    }
    Ok(())
}

fn pin_lines(pin: &Pin, cell: &Cell, kit: &KitHeader) -> Result<Vec<String>, String> {
    let what = format!("cell {} pin {}", cell.name, pin.name);
    check_name(&pin.name, "pin")?;

    let mut lines = vec![
        format!("    pin (\"{}\") {{", pin.name),
        format!("      direction : {};", pin.direction.name()),
        "      related_power_pin : VPWR;".to_string(),
        "      related_ground_pin : VGND;".to_string(),
    ];

    if let Some(capacitance) = pin.capacitance {
        let unit = &kit.capacitive_load_unit;
        let mean = (capacitance.rise + capacitance.fall) / 2.0;
        lines.push(format!("      capacitance : {};", convert(mean, unit, &format!("{what} capacitance"))?));
        lines.push(format!(
            "      rise_capacitance : {};",
            convert(capacitance.rise, unit, &format!("{what} rise_capacitance"))?
        ));
        lines.push(format!(
            "      fall_capacitance : {};",
            convert(capacitance.fall, unit, &format!("{what} fall_capacitance"))?
        ));
    }

    match &pin.function {
        Some(function) => {
            check_expression(function, &format!("{what} function"))?;
            lines.push(format!("      function : \"{function}\";"));
        }
        None if !pin.timing.is_empty() => {
            return Err(format!("{what} has timing but no function"));
        }
        None => {}
    }
    if let Some(three_state) = &pin.three_state {
        check_expression(three_state, &format!("{what} three_state"))?;
        lines.push(format!("      three_state : \"{three_state}\";"));
    }

    for timing in &pin.timing {
        lines.extend(timing_lines(timing, pin, cell, kit)?);
    }
    lines.push("    }".to_string());
    Ok(lines)
}

pub fn cell(cell: &Cell, kit: &KitHeader) -> Result<String, String> {
    check_name(&cell.name, "cell")?;
    if !cell.area.is_finite() {
        return Err(format!("cell {} area is {}", cell.name, cell.area));
    }

    let mut lines = vec![format!("  cell (\"{}\") {{", cell.name), format!("    area : {};", number(cell.area))];
    for (name, kind) in POWER_PINS {
        lines.push(format!("    pg_pin ({name}) {{"));
        lines.push(format!("      pg_type : {kind};"));
        lines.push(format!("      voltage_name : {name};"));
        lines.push("    }".to_string());
    }
    for pin in &cell.pins {
        lines.extend(pin_lines(pin, cell, kit)?);
    }
    lines.push("  }".to_string());
    Ok(lines.join("\n") + "\n")
}

/// Joins the fragments the way the build does: header, the template lines
/// sorted bytewise without repeats (`LC_ALL=C sort -u`), the cells, and the
/// closing brace.
pub fn merge(header: &str, template_lines: &[String], left_out: &[String], cells: &[String]) -> String {
    let unique: BTreeSet<&str> = template_lines.iter().map(String::as_str).collect();
    let mut text = header.to_string();
    for line in unique {
        text.push_str(line);
        text.push('\n');
    }
    for line in left_out {
        text.push_str(&format!("  /* left out {} */\n", line.replace("*/", "* /")));
    }
    for fragment in cells {
        text.push_str(fragment);
    }
    text.push_str("}\n");
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    fn unit(multiplier: f64, symbol: &str, si: f64) -> Unit {
        Unit { multiplier, symbol: symbol.to_string(), si }
    }

    fn kit() -> KitHeader {
        crate::common::sky130_header()
    }

    const BENCH: Disable = Disable { pull_ratio: 25.0, change_pct: 10.0 };

    fn corner() -> Corner {
        Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), temp: 25.0, vdd: 1.8 }
    }

    // synthetic figures, base plus 10 ps a row and 1 ps a column
    fn table(index_1: &[f64], index_2: &[f64], base: f64) -> Table {
        let values = (0..index_1.len())
            .map(|row| (0..index_2.len()).map(|column| base + (10 * row + column) as f64 * PS).collect())
            .collect();
        Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
    }

    fn four(index_1: &[f64], index_2: &[f64], base: f64) -> [Option<Table>; 4] {
        [100.0, 200.0, 300.0, 400.0].map(|offset| Some(table(index_1, index_2, base + offset * PS)))
    }

    fn input(name: &str, rise: f64, fall: f64) -> Pin {
        Pin {
            name: name.to_string(),
            direction: Direction::Input,
            capacitance: Some(PinCapacitance { rise, fall }),
            function: None,
            three_state: None,
            timing: vec![],
        }
    }

    fn timing(related_pin: &str, sense: Sense, kind: ArcKind, tables: [Option<Table>; 4]) -> Timing {
        let [cell_rise, cell_fall, rise_transition, fall_transition] = tables;
        Timing {
            related_pin: related_pin.to_string(),
            sense,
            kind,
            cell_rise,
            cell_fall,
            rise_transition,
            fall_transition,
        }
    }

    fn einvn() -> Cell {
        let data = timing(
            "A",
            Sense::NegativeUnate,
            ArcKind::Combinational,
            four(&[10.0 * PS, 100.0 * PS], &[1.0 * FF, 10.0 * FF, 100.0 * FF], 0.0),
        );
        let enable = timing(
            "TE_B",
            Sense::NegativeUnate,
            ArcKind::ThreeStateEnable,
            four(&[10.0 * PS, 100.0 * PS, 1000.0 * PS], &[2.0 * FF, 20.0 * FF], 1000.0 * PS),
        );
        let [cell_rise, cell_fall, _, _] = four(&[10.0 * PS, 1000.0 * PS], &[2.0 * FF, 20.0 * FF], 2000.0 * PS);
        let release = timing(
            "TE_B",
            Sense::PositiveUnate,
            ArcKind::ThreeStateDisable,
            [cell_rise, cell_fall, Some(Table::scalar(0.0)), Some(Table::scalar(0.0))],
        );
        Cell {
            name: "sky130_fd_sc_hd__einvn_4".to_string(),
            area: 11.0,
            pins: vec![
                input("A", 1.0 * FF, 2.0 * FF),
                input("TE_B", 3.0 * FF, 4.0 * FF),
                Pin {
                    name: "Z".to_string(),
                    direction: Direction::Output,
                    capacitance: Some(PinCapacitance { rise: 5.0 * FF, fall: 6.0 * FF }),
                    function: Some("(!A)".to_string()),
                    three_state: Some("TE_B".to_string()),
                    timing: vec![data, enable, release],
                },
            ],
        }
    }

    fn release_of(cell: &mut Cell) -> &mut Timing {
        cell.pins[2].timing.iter_mut().find(|timing| timing.kind == ArcKind::ThreeStateDisable).unwrap()
    }

    #[test]
    fn disable_transitions_are_scalar_zero() {
        let text = cell(&einvn(), &kit()).unwrap();
        assert_eq!(text.matches("_transition (scalar) {\n          values (\"0\");").count(), 2, "{text}");
        assert!(!templates(&einvn()).iter().any(|line| line.contains("scalar")));

        let refused = |change: &dyn Fn(&mut Timing), wanted: &str| {
            let mut sample = einvn();
            change(release_of(&mut sample));
            let error = cell(&sample, &kit()).unwrap_err();
            assert!(error.contains(wanted), "{error}");
        };
        refused(&|timing| timing.rise_transition = Some(Table::scalar(1e-12)), "rise_transition must be scalar 0");
        refused(&|timing| timing.fall_transition = timing.cell_fall.clone(), "fall_transition must be scalar 0");
        refused(&|timing| timing.rise_transition = None, "cell_rise and a scalar 0 rise_transition together");
        refused(&|timing| timing.cell_fall = None, "cell_fall and a scalar 0 fall_transition together");

        let mut kept = einvn();
        let release = release_of(&mut kept);
        release.cell_fall = None;
        release.fall_transition = None;
        assert_eq!(cell(&kept, &kit()).unwrap().matches("(scalar)").count(), 1);

        let mut plain = einvn();
        plain.pins[2].three_state = None;
        plain.pins[2].timing.retain(|timing| timing.kind != ArcKind::ThreeStateEnable);
        assert!(cell(&plain, &kit()).unwrap_err().contains("a three_state_disable arc needs a three_state pin"));
    }

    fn output_mut(cell: &mut Cell) -> &mut Pin {
        cell.pins.iter_mut().find(|pin| pin.name == "Z").unwrap()
    }

    fn first_table(cell: &mut Cell) -> &mut Table {
        output_mut(cell).timing[0].cell_rise.as_mut().unwrap()
    }

    fn attribute<'a>(text: &'a str, name: &str) -> Vec<&'a str> {
        text.lines()
            .filter_map(|line| line.trim().strip_prefix(name))
            .filter_map(|rest| rest.trim_start().strip_prefix(':'))
            .map(|rest| rest.trim().trim_end_matches(';').trim())
            .collect()
    }

    #[test]
    fn number_forms() {
        let cases = [
            (0.0, "0"),
            (-0.0, "0"),
            (1.0, "1"),
            (0.001, "0.001"),
            (-0.0123456789, "-0.01234568"),
            (123.4567, "123.4567"),
            (1234567.0, "1234567"),
            (12345678.0, "1.234568e7"),
            (0.00001, "0.00001"),
            (0.000001, "1e-6"),
            (9.9999996, "10"),
            (9.9999994, "9.999999"),
            (1.5e-9, "1.5e-9"),
        ];
        for (value, expected) in cases {
            assert_eq!(number(value), expected, "{value:e}");
        }
    }

    #[test]
    fn number_round_trips_to_seven_digits() {
        let awkward = [
            1.0 / 3.0,
            2.0 / 3.0,
            -2.0 / 3.0 * 1e-3,
            std::f64::consts::PI * 1e-5,
            std::f64::consts::E * 1e6,
            0.1 + 0.2,
            9.99999949999e-3,
            9.99999950001e-3,
            1.000000499999,
            123456.789012,
            4.56789e-12 / 1e-9,
            6.02214076e23,
            f64::MIN_POSITIVE,
            f64::MAX,
        ];
        for value in awkward {
            let text = number(value);
            let back: f64 = text.parse().unwrap_or_else(|_| panic!("{text} does not parse"));
            let relative = ((back - value) / value).abs();
            assert!(relative <= 5e-7 * (1.0 + 1e-9), "{value:e} printed {text}, off by {relative:e}");
            assert!(relative <= 1e-4);
            let significant =
                text.trim_start_matches('-').split('e').next().unwrap().replace('.', "").trim_start_matches('0').len();
            assert!(significant <= 7, "{text} has {significant} digits");
        }
    }

    #[test]
    fn tables_and_capacitance_are_written_in_kit_units() {
        let mut sample = einvn();
        *first_table(&mut sample) = Table {
            index_1: vec![1.0 * PS, 2.0 * PS],
            index_2: vec![1.0 * FF, 3.0 * FF, 5.0 * FF],
            values: vec![vec![1.0 * PS, 2.0 * PS, 3.0 * PS], vec![4.0 * PS, 5.0 * PS, 6.0 * PS]],
        };
        sample.pins[0].capacitance = Some(PinCapacitance { rise: 1.0 * FF, fall: 1.0 * FF });

        let text = cell(&sample, &kit()).unwrap();
        assert!(text.contains("index_1 (\"0.001, 0.002\");"), "{text}");
        assert!(text.contains("index_2 (\"0.001, 0.003, 0.005\");"), "{text}");
        assert!(text.contains("values (\"0.001, 0.002, 0.003\", \\\n"), "{text}");
        assert!(text.contains("\"0.004, 0.005, 0.006\");"), "{text}");
        let capacitance = attribute(&text, "capacitance");
        assert_eq!(capacitance[0], "0.001");
        assert_eq!(attribute(&text, "rise_capacitance")[0], "0.001");

        // a picosecond and femtofarad kit gives the same figures in its own units
        let mut fine = kit();
        fine.time_unit = unit(1.0, "ps", 1e-12);
        fine.capacitive_load_unit = unit(1.0, "ff", 1e-15);
        let text = cell(&sample, &fine).unwrap();
        assert!(text.contains("index_1 (\"1, 2\");"), "{text}");
        assert!(text.contains("index_2 (\"1, 3, 5\");"), "{text}");
        assert_eq!(attribute(&text, "capacitance")[0], "1");
    }

    #[test]
    fn capacitance_is_the_mean_of_rise_and_fall() {
        let text = cell(&einvn(), &kit()).unwrap();
        assert_eq!(attribute(&text, "capacitance"), ["0.0015", "0.0035", "0.0055"]);
        assert_eq!(attribute(&text, "rise_capacitance"), ["0.001", "0.003", "0.005"]);
        assert_eq!(attribute(&text, "fall_capacitance"), ["0.002", "0.004", "0.006"]);
    }

    #[test]
    fn cell_holds_pins_and_arcs() {
        let text = cell(&einvn(), &kit()).unwrap();
        assert!(text.starts_with("  cell (\"sky130_fd_sc_hd__einvn_4\") {\n"));
        assert!(text.ends_with("\n  }\n"));
        assert_eq!(attribute(&text, "pg_type"), ["primary_power", "primary_ground", "nwell", "pwell"]);
        assert_eq!(attribute(&text, "voltage_name"), ["VPWR", "VGND", "VPB", "VNB"]);
        assert_eq!(attribute(&text, "direction"), ["input", "input", "output"]);
        assert_eq!(attribute(&text, "related_power_pin"), ["VPWR"; 3]);
        assert_eq!(attribute(&text, "related_ground_pin"), ["VGND"; 3]);
        assert_eq!(attribute(&text, "function"), ["\"(!A)\""]);
        assert_eq!(attribute(&text, "three_state"), ["\"TE_B\""]);
        assert_eq!(attribute(&text, "related_pin"), ["\"A\"", "\"TE_B\"", "\"TE_B\""]);
        assert_eq!(attribute(&text, "timing_sense"), ["negative_unate", "negative_unate", "positive_unate"]);
        assert_eq!(attribute(&text, "timing_type"), ["three_state_enable", "three_state_disable"]);
        assert_eq!(text.matches("cell_rise (zd_delay_2x3)").count(), 1);
        assert_eq!(text.matches("fall_transition (zd_delay_3x2)").count(), 1);
        assert_eq!(text.matches("cell_fall (zd_delay_2x2)").count(), 1);
        assert_eq!(text.matches("index_1 (").count(), 10);
        assert_eq!(text.matches("index_2 (").count(), 10);
        assert_eq!(text.matches('{').count(), text.matches('}').count());
    }

    #[test]
    fn absent_tables_are_left_out() {
        let mut sample = einvn();
        let arc = &mut output_mut(&mut sample).timing[0];
        arc.rise_transition = None;
        arc.fall_transition = None;
        let text = cell(&sample, &kit()).unwrap();
        assert_eq!(text.matches("rise_transition (").count(), 2);
        assert_eq!(text.matches("cell_rise (").count(), 3);
    }

    #[test]
    fn templates_are_named_by_size_and_fit_one_line() {
        let lines = templates(&einvn());
        assert_eq!(
            lines,
            [
                "  lu_table_template (zd_delay_2x2) { variable_1 : input_net_transition; \
                 variable_2 : total_output_net_capacitance; index_1 (\"1, 2\"); index_2 (\"1, 2\"); }",
                "  lu_table_template (zd_delay_2x3) { variable_1 : input_net_transition; \
                 variable_2 : total_output_net_capacitance; index_1 (\"1, 2\"); index_2 (\"1, 2, 3\"); }",
                "  lu_table_template (zd_delay_3x2) { variable_1 : input_net_transition; \
                 variable_2 : total_output_net_capacitance; index_1 (\"1, 2, 3\"); index_2 (\"1, 2\"); }",
            ]
        );

        let mut wide = einvn();
        *first_table(&mut wide) = table(
            &[1.0, 2.0, 3.0, 4.0, 5.0, 6.0].map(|step| step * PS),
            &[1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0].map(|step| step * FF),
            0.0,
        );
        let lines = templates(&wide);
        assert_eq!(lines.len(), 4);
        assert!(lines[3].contains("(zd_delay_6x7)"));
        assert!(lines[3].contains("index_1 (\"1, 2, 3, 4, 5, 6\"); index_2 (\"1, 2, 3, 4, 5, 6, 7\");"));
        assert!(lines.iter().all(|line| !line.contains('\n')));
    }

    fn fails(sample: &Cell, expected: &str) {
        match cell(sample, &kit()) {
            Ok(text) => panic!("accepted, expected an error about {expected:?}:\n{text}"),
            Err(message) => assert!(message.contains(expected), "{message}"),
        }
    }

    #[test]
    fn non_finite_values_fail() {
        for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            let mut sample = einvn();
            first_table(&mut sample).values[1][2] = bad;
            fails(&sample, "value [1][2]");

            let mut sample = einvn();
            first_table(&mut sample).index_2[0] = bad;
            fails(&sample, "index_2[0]");

            let mut sample = einvn();
            sample.pins[1].capacitance = Some(PinCapacitance { rise: 1.0 * FF, fall: bad });
            fails(&sample, "pin TE_B capacitance");

            let mut sample = einvn();
            sample.area = bad;
            fails(&sample, "area");
        }
    }

    #[test]
    fn shape_mismatch_fails() {
        let mut sample = einvn();
        first_table(&mut sample).values[1].pop();
        fails(&sample, "row 1 has 2 values for 3 index_2 entries");

        let mut sample = einvn();
        first_table(&mut sample).values[0].push(1.0 * PS);
        fails(&sample, "row 0 has 4 values for 3 index_2 entries");

        let mut sample = einvn();
        first_table(&mut sample).values.pop();
        fails(&sample, "has 1 rows for 2 index_1 entries");

        let mut sample = einvn();
        first_table(&mut sample).index_1.push(1000.0 * PS);
        fails(&sample, "has 2 rows for 3 index_1 entries");

        let mut sample = einvn();
        *first_table(&mut sample) = Table { index_1: vec![], index_2: vec![1.0 * FF], values: vec![] };
        fails(&sample, "index_1 is empty");
    }

    #[test]
    fn index_must_increase_as_printed() {
        let mut sample = einvn();
        first_table(&mut sample).index_2 = vec![1.0 * FF, 10.0 * FF, 10.0 * FF];
        fails(&sample, "index_2 does not increase at 2");

        let mut sample = einvn();
        first_table(&mut sample).index_1 = vec![100.0 * PS, 10.0 * PS];
        fails(&sample, "index_1 does not increase at 1");

        // apart in the eighth digit only, so equal once printed
        let mut sample = einvn();
        first_table(&mut sample).index_1 = vec![1.0e-10, 1.00000001e-10];
        fails(&sample, "index_1 does not increase at 1");

        let mut sample = einvn();
        first_table(&mut sample).index_1 = vec![1.0e-10, 1.000001e-10];
        assert!(cell(&sample, &kit()).is_ok());
    }

    #[test]
    fn inconsistent_pins_fail() {
        let mut sample = einvn();
        output_mut(&mut sample).function = None;
        fails(&sample, "pin Z has timing but no function");

        let mut sample = einvn();
        output_mut(&mut sample).three_state = None;
        fails(&sample, "three_state_enable arc needs a three_state pin");

        let mut sample = einvn();
        output_mut(&mut sample).timing[0].related_pin = "B".to_string();
        fails(&sample, "timing from B: the related pin is not an input");

        let mut sample = einvn();
        output_mut(&mut sample).timing[0].related_pin = "Z".to_string();
        fails(&sample, "timing from Z: the related pin is not an input");

        let mut sample = einvn();
        let arc = &mut output_mut(&mut sample).timing[1];
        arc.cell_rise = None;
        arc.cell_fall = None;
        arc.rise_transition = None;
        arc.fall_transition = None;
        fails(&sample, "timing from TE_B: no table");

        let mut sample = einvn();
        output_mut(&mut sample).function = Some("(!\"A)".to_string());
        fails(&sample, "cannot be written as a Liberty string");

        let mut sample = einvn();
        sample.name = "einvn 4".to_string();
        fails(&sample, "is not a plain identifier");

        // a plain output without timing needs no function
        let mut sample = einvn();
        let output = output_mut(&mut sample);
        output.timing.clear();
        output.function = None;
        output.three_state = None;
        assert!(cell(&sample, &kit()).is_ok());
    }

    #[test]
    fn active_high_enable_is_written_as_given() {
        let mut sample = einvn();
        sample.pins[1].name = "TE".to_string();
        let output = output_mut(&mut sample);
        output.three_state = Some("(!TE)".to_string());
        output.timing[1].related_pin = "TE".to_string();
        output.timing[1].sense = Sense::PositiveUnate;
        output.timing[2].related_pin = "TE".to_string();
        output.timing[2].sense = Sense::NegativeUnate;
        let text = cell(&sample, &kit()).unwrap();
        assert_eq!(attribute(&text, "three_state"), ["\"(!TE)\""]);
        assert_eq!(attribute(&text, "timing_sense"), ["negative_unate", "positive_unate", "negative_unate"]);
    }

    #[test]
    fn header_keeps_every_threshold_exactly() {
        let mut awkward = kit();
        awkward.input_threshold_pct_rise = 100.0 / 3.0;
        awkward.input_threshold_pct_fall = 49.999999999999;
        awkward.output_threshold_pct_rise = 50.0 + 1e-14;
        awkward.output_threshold_pct_fall = 0.1 + 0.2;
        awkward.slew_lower_threshold_pct_rise = 10.0;
        awkward.slew_lower_threshold_pct_fall = 20.0000001;
        awkward.slew_upper_threshold_pct_rise = 90.0;
        awkward.slew_upper_threshold_pct_fall = 79.99999999;
        awkward.slew_derate_from_library = 0.5;
        let text = header("zd_tt_025C_1v80", &awkward, &corner(), &BENCH, "generated by a test");

        let expected = [
            ("input_threshold_pct_rise", awkward.input_threshold_pct_rise),
            ("input_threshold_pct_fall", awkward.input_threshold_pct_fall),
            ("output_threshold_pct_rise", awkward.output_threshold_pct_rise),
            ("output_threshold_pct_fall", awkward.output_threshold_pct_fall),
            ("slew_lower_threshold_pct_rise", awkward.slew_lower_threshold_pct_rise),
            ("slew_lower_threshold_pct_fall", awkward.slew_lower_threshold_pct_fall),
            ("slew_upper_threshold_pct_rise", awkward.slew_upper_threshold_pct_rise),
            ("slew_upper_threshold_pct_fall", awkward.slew_upper_threshold_pct_fall),
            ("slew_derate_from_library", awkward.slew_derate_from_library),
        ];
        for (name, value) in expected {
            let written = attribute(&text, name);
            assert_eq!(written.len(), 1, "{name}");
            assert_eq!(written[0].parse::<f64>().unwrap(), value, "{name}");
        }
    }

    #[test]
    fn header_lines() {
        let text = header("zd_tt_025C_1v80", &kit(), &corner(), &BENCH, "generated by zone-drift */ now\nhere");
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "/* generated by zone-drift * / now here */");
        assert_eq!(lines[1], "library (\"zd_tt_025C_1v80\") {");
        for expected in [
            "  technology (cmos);",
            "  delay_model : table_lookup;",
            "  time_unit : \"1ns\";",
            "  voltage_unit : \"1V\";",
            "  current_unit : \"1mA\";",
            "  pulling_resistance_unit : \"1kohm\";",
            "  leakage_power_unit : \"1nW\";",
            "  capacitive_load_unit (1, pf);",
            "  nom_process : 1;",
            "  nom_temperature : 25;",
            "  nom_voltage : 1.8;",
            "  voltage_map (VPWR, 1.8);",
            "  voltage_map (VPB, 1.8);",
            "  voltage_map (VGND, 0);",
            "  voltage_map (VNB, 0);",
            "  operating_conditions (\"tt_025C_1v80\") {",
            "    temperature : 25;",
            "    voltage : 1.8;",
        ] {
            assert!(lines.contains(&expected), "missing {expected:?}\n{text}");
        }
        assert_eq!(*lines.last().unwrap(), "  default_operating_conditions : \"tt_025C_1v80\";");
        assert!(!text.contains("normalized_driver_waveform"));
        assert_eq!(text.matches('{').count(), text.matches('}').count() + 1);

        let cold = Corner { name: "ss_n40C_1v60".to_string(), process: "ss".to_string(), temp: -40.0, vdd: 1.6 };
        let text = header("zd_ss_n40C_1v60", &kit(), &cold, &BENCH, "generated");
        assert_eq!(attribute(&text, "nom_temperature"), ["-40"]);
        assert_eq!(attribute(&text, "temperature"), ["-40"]);
        assert!(text.contains("  voltage_map (VPB, 1.6);"));
    }

    #[test]
    fn merge_sorts_and_drops_repeated_templates() {
        let merged = merge(
            "head\n",
            &["  b".to_string(), "  a".to_string(), "  b".to_string(), "  B".to_string()],
            &[],
            &["  cell one\n".to_string(), "  cell two\n".to_string()],
        );
        assert_eq!(merged, "head\n  B\n  a\n  b\n  cell one\n  cell two\n}\n");
        assert_eq!(merge("head\n", &[], &[], &[]), "head\n}\n");
    }

    #[test]
    fn left_out_arcs_are_named_in_comments_before_the_cells() {
        let left_out = ["c/tt/combinational/fall: 2 points outside 5 % or 2 ps; worst 4.12 ps */ x".to_string()];
        let merged = merge("head\n", &["  a".to_string()], &left_out, &["  cell c\n".to_string()]);
        assert_eq!(
            merged,
            "head\n  a\n  /* left out c/tt/combinational/fall: 2 points outside 5 % or 2 ps; worst 4.12 ps * / x */\n  cell c\n}\n"
        );
    }

    fn sample_library() -> String {
        let generator = "generated by the zone-drift unit test \
                         liberty::writer::tests::committed_sample_is_current from made-up tables";
        let sample = einvn();
        merge(
            &header("zd_sample_tt_025C_1v80", &kit(), &corner(), &BENCH, generator),
            &templates(&sample),
            &[],
            &[cell(&sample, &kit()).unwrap()],
        )
    }

    #[test]
    fn committed_sample_is_current() {
        let text = sample_library();
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/sample.lib");
        // ZONE_DRIFT_WRITE_SAMPLES=1 writes the committed sample again; otherwise a stale one fails
        if std::env::var("ZONE_DRIFT_WRITE_SAMPLES").as_deref() == Ok("1") {
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(&path, &text).unwrap();
        }
        let committed = std::fs::read_to_string(&path).unwrap_or_default();
        assert!(
            committed == text,
            "{} is stale or missing; run the test with ZONE_DRIFT_WRITE_SAMPLES=1",
            path.display()
        );
    }
}
