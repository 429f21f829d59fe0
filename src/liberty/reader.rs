use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

use crate::common::{ArcKind, Edge, Level, Sense, Table, Unit};
use crate::function::{self, Sensitised};
use crate::liberty::grammar::{self, Body, Statement, Value};
use crate::liberty::header::{number, scaled, unit, CAPACITANCE, TIME, VOLTAGE};
use crate::liberty::writer::{self, Disable};

/// A library in SI units: seconds, farads, volts and degrees Celsius.
#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub time_unit: Unit,
    pub capacitive_load_unit: Unit,
    pub voltage_unit: Option<Unit>,
    pub thresholds: Thresholds,
    pub operating_conditions: Vec<Conditions>,
    pub default_operating_conditions: Option<String>,
    pub cells: Vec<Cell>,
    /// disable bench that the library records
    pub disable: Option<Disable>,
}

/// Threshold percentages and slew derate as the library gives them, None where it is silent.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Thresholds {
    pub input_threshold_pct_rise: Option<f64>,
    pub input_threshold_pct_fall: Option<f64>,
    pub output_threshold_pct_rise: Option<f64>,
    pub output_threshold_pct_fall: Option<f64>,
    pub slew_lower_threshold_pct_rise: Option<f64>,
    pub slew_lower_threshold_pct_fall: Option<f64>,
    pub slew_upper_threshold_pct_rise: Option<f64>,
    pub slew_upper_threshold_pct_fall: Option<f64>,
    pub slew_derate_from_library: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Conditions {
    pub name: String,
    pub voltage: f64,
    pub temperature: f64,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    /// square micrometres
    pub area: Option<f64>,
    pub pins: Vec<Pin>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Option<String>,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub timing: Vec<Timing>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_sense: Option<String>,
    pub timing_type: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
    pub line: usize,
}

impl Library {
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|cell| cell.name == name)
    }

    /// The operating conditions that the library's values belong to: the default ones, or the only ones.
    pub fn conditions(&self) -> Result<&Conditions, String> {
        match (&self.default_operating_conditions, self.operating_conditions.as_slice()) {
            (Some(name), list) => list.iter().find(|conditions| &conditions.name == name).ok_or_else(|| {
                format!("library {} names default_operating_conditions {} but has no such group", self.name, name)
            }),
            (None, [only]) => Ok(only),
            (None, []) => Err(format!("library {} has no operating_conditions", self.name)),
            (None, _) => Err(format!(
                "library {} has several operating_conditions and no default_operating_conditions",
                self.name
            )),
        }
    }
}

impl Cell {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct ReadError {
    pub file: PathBuf,
    pub line: Option<usize>,
    pub message: String,
}

impl fmt::Display for ReadError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self.line {
            Some(line) => write!(f, "{}:{}: {}", self.file.display(), line, self.message),
            None => write!(f, "{}: {}", self.file.display(), self.message),
        }
    }
}

impl std::error::Error for ReadError {}

pub fn read(path: &Path) -> Result<Library, ReadError> {
    let bytes = fs::read(path).map_err(|error| ReadError {
        file: path.to_path_buf(),
        line: None,
        message: format!("cannot read: {error}"),
    })?;
    let text = String::from_utf8(bytes).map_err(|error| {
        let valid = &error.as_bytes()[..error.utf8_error().valid_up_to()];
        let line = valid.iter().filter(|&&byte| byte == b'\n').count() + 1;
        ReadError { file: path.to_path_buf(), line: Some(line), message: "text is not valid UTF-8".to_string() }
    })?;
    parse(&text, path)
}

pub fn parse(text: &str, file: &Path) -> Result<Library, ReadError> {
    let reader = Reader { file };
    let statements = grammar::parse(text).map_err(|error| reader.error(error.line, error.message))?;

    let mut libraries = statements.iter().filter(|statement| statement.name == "library");
    let library = libraries.next().ok_or_else(|| reader.error(1, "no library group".to_string()))?;
    if let Some(second) = libraries.next() {
        return Err(reader.error(second.line, "a second library group".to_string()));
    }
    if let Some(other) = statements.iter().find(|statement| statement.name != "library") {
        return Err(reader.error(other.line, format!("`{}` stands outside the library group", other.name)));
    }
    reader.library(library)
}

const TRANSITION_VARIABLE: &str = "input_net_transition";
const LOAD_VARIABLE: &str = "total_output_net_capacitance";

struct Reader<'a> {
    file: &'a Path,
}

struct Scale<'a> {
    time: &'a Unit,
    capacitance: &'a Unit,
    templates: &'a BTreeMap<String, (Option<String>, Option<String>)>,
}

impl<'a> Reader<'a> {
    fn error(&self, line: usize, message: String) -> ReadError {
        ReadError { file: self.file.to_path_buf(), line: Some(line), message }
    }

    fn simple<'s>(&self, statement: &'s Statement<'a>) -> Result<&'s Value<'a>, ReadError> {
        match &statement.body {
            Body::Simple(value) => Ok(value),
            _ => Err(self.error(
                statement.line,
                format!("`{}` expects the form `{} : value ;`", statement.name, statement.name),
            )),
        }
    }

    fn text(&self, statement: &Statement<'a>) -> Result<String, ReadError> {
        Ok(self.simple(statement)?.text.to_string())
    }

    fn number(&self, statement: &Statement<'a>) -> Result<f64, ReadError> {
        let value = self.simple(statement)?;
        number(value.text).map_err(|message| self.error(value.line, format!("{}: {}", statement.name, message)))
    }

    fn group<'s>(&self, statement: &'s Statement<'a>) -> Result<(&'s [Value<'a>], &'s [Statement<'a>]), ReadError> {
        match &statement.body {
            Body::Group(values, body) => Ok((values, body)),
            _ => Err(self.error(statement.line, format!("`{}` must be a group", statement.name))),
        }
    }

    /// The single name in a group's parentheses.
    fn group_name(&self, statement: &Statement<'a>, values: &[Value<'a>]) -> Result<String, ReadError> {
        match values {
            [value] if !value.text.is_empty() => Ok(value.text.to_string()),
            _ => Err(self.error(statement.line, format!("`{}` group needs exactly one name", statement.name))),
        }
    }

    fn once(&self, seen: &mut BTreeMap<&'a str, usize>, statement: &Statement<'a>) -> Result<(), ReadError> {
        if let Some(first) = seen.insert(statement.name, statement.line) {
            return Err(
                self.error(statement.line, format!("`{}` is given again, first on line {}", statement.name, first))
            );
        }
        Ok(())
    }

    fn unit(&self, statement: &Statement<'a>, table: &[(&str, f64)]) -> Result<Unit, ReadError> {
        let value = self.simple(statement)?;
        unit(value.text, table).map_err(|message| self.error(value.line, format!("{}: {}", statement.name, message)))
    }

    fn capacitance_unit(&self, statement: &Statement<'a>) -> Result<Unit, ReadError> {
        match &statement.body {
            Body::Complex(values) if values.len() == 2 => {
                let fail = |value: &Value, message: String| {
                    self.error(value.line, format!("capacitive_load_unit: {}", message))
                };
                let multiplier = number(values[0].text).map_err(|message| fail(&values[0], message))?;
                scaled(multiplier, values[1].text, CAPACITANCE).map_err(|message| fail(&values[1], message))
            }
            _ => Err(self.error(
                statement.line,
                "capacitive_load_unit expects the form `capacitive_load_unit (1, pf);`".to_string(),
            )),
        }
    }

    fn library(&self, statement: &Statement<'a>) -> Result<Library, ReadError> {
        let (names, body) = self.group(statement)?;
        let name = self.group_name(statement, names)?;

        // library attributes come first, because every cell needs the units
        let mut seen = BTreeMap::new();
        let mut time_unit = None;
        let mut capacitive_load_unit = None;
        let mut voltage_unit = None;
        let mut thresholds = Thresholds::default();
        let mut default_operating_conditions = None;
        let mut pull_ratio = None;
        let mut change_pct = None;
        let mut templates = BTreeMap::new();
        for item in body {
            let threshold = match item.name {
                "input_threshold_pct_rise" => Some(&mut thresholds.input_threshold_pct_rise),
                "input_threshold_pct_fall" => Some(&mut thresholds.input_threshold_pct_fall),
                "output_threshold_pct_rise" => Some(&mut thresholds.output_threshold_pct_rise),
                "output_threshold_pct_fall" => Some(&mut thresholds.output_threshold_pct_fall),
                "slew_lower_threshold_pct_rise" => Some(&mut thresholds.slew_lower_threshold_pct_rise),
                "slew_lower_threshold_pct_fall" => Some(&mut thresholds.slew_lower_threshold_pct_fall),
                "slew_upper_threshold_pct_rise" => Some(&mut thresholds.slew_upper_threshold_pct_rise),
                "slew_upper_threshold_pct_fall" => Some(&mut thresholds.slew_upper_threshold_pct_fall),
                "slew_derate_from_library" => Some(&mut thresholds.slew_derate_from_library),
                _ => None,
            };
            if let Some(slot) = threshold {
                self.once(&mut seen, item)?;
                *slot = Some(self.number(item)?);
                continue;
            }
            match item.name {
                "time_unit" => {
                    self.once(&mut seen, item)?;
                    time_unit = Some(self.unit(item, TIME)?);
                }
                "voltage_unit" => {
                    self.once(&mut seen, item)?;
                    voltage_unit = Some(self.unit(item, VOLTAGE)?);
                }
                "capacitive_load_unit" => {
                    self.once(&mut seen, item)?;
                    capacitive_load_unit = Some(self.capacitance_unit(item)?);
                }
                "default_operating_conditions" => {
                    self.once(&mut seen, item)?;
                    default_operating_conditions = Some(self.text(item)?);
                }
                name if name == writer::PULL_RATIO => {
                    self.once(&mut seen, item)?;
                    pull_ratio = Some(self.number(item)?);
                }
                name if name == writer::CHANGE_PCT => {
                    self.once(&mut seen, item)?;
                    change_pct = Some(self.number(item)?);
                }
                "lu_table_template" => {
                    let (names, template) = self.group(item)?;
                    let template_name = self.group_name(item, names)?;
                    let mut variables = (None, None);
                    for attribute in template {
                        match attribute.name {
                            "variable_1" => variables.0 = Some(self.text(attribute)?),
                            "variable_2" => variables.1 = Some(self.text(attribute)?),
                            _ => {}
                        }
                    }
                    if templates.insert(template_name.clone(), variables).is_some() {
                        return Err(
                            self.error(item.line, format!("lu_table_template {} is declared again", template_name))
                        );
                    }
                }
                _ => {}
            }
        }
        let missing = |what: &str| self.error(statement.line, format!("library {} has no {}", name, what));
        let disable = match (pull_ratio, change_pct) {
            (Some(pull_ratio), Some(change_pct)) => Some(Disable { pull_ratio, change_pct }),
            (None, None) => None,
            (None, _) => return Err(missing(writer::PULL_RATIO)),
            (_, None) => return Err(missing(writer::CHANGE_PCT)),
        };
        let time_unit = time_unit.ok_or_else(|| missing("time_unit"))?;
        let capacitive_load_unit = capacitive_load_unit.ok_or_else(|| missing("capacitive_load_unit"))?;

        let scale = Scale { time: &time_unit, capacitance: &capacitive_load_unit, templates: &templates };
        let mut operating_conditions: Vec<Conditions> = Vec::new();
        let mut cells: Vec<Cell> = Vec::new();
        for item in body {
            match item.name {
                "operating_conditions" => {
                    let conditions = self.conditions(item, voltage_unit.as_ref())?;
                    if operating_conditions.iter().any(|other| other.name == conditions.name) {
                        return Err(self
                            .error(item.line, format!("operating_conditions {} is declared again", conditions.name)));
                    }
                    operating_conditions.push(conditions);
                }
                "cell" => {
                    let cell = self.cell(item, &scale)?;
                    if let Some(other) = cells.iter().find(|other| other.name == cell.name) {
                        return Err(self.error(
                            item.line,
                            format!("cell {} is declared again, first on line {}", cell.name, other.line),
                        ));
                    }
                    cells.push(cell);
                }
                _ => {}
            }
        }

        Ok(Library {
            name,
            time_unit,
            capacitive_load_unit,
            voltage_unit,
            thresholds,
            operating_conditions,
            default_operating_conditions,
            cells,
            disable,
        })
    }

    fn conditions(&self, statement: &Statement<'a>, voltage_unit: Option<&Unit>) -> Result<Conditions, ReadError> {
        let (names, body) = self.group(statement)?;
        let name = self.group_name(statement, names)?;
        let mut seen = BTreeMap::new();
        let mut voltage = None;
        let mut temperature = None;
        for item in body {
            match item.name {
                "voltage" => {
                    self.once(&mut seen, item)?;
                    let unit = voltage_unit.ok_or_else(|| {
                        self.error(
                            item.line,
                            "operating_conditions voltage needs the library's voltage_unit".to_string(),
                        )
                    })?;
                    voltage = Some(self.number(item)? * unit.si);
                }
                "temperature" => {
                    self.once(&mut seen, item)?;
                    temperature = Some(self.number(item)?);
                }
                _ => {}
            }
        }
        let missing = |what: &str| self.error(statement.line, format!("operating_conditions {} has no {}", name, what));
        Ok(Conditions {
            voltage: voltage.ok_or_else(|| missing("voltage"))?,
            temperature: temperature.ok_or_else(|| missing("temperature"))?,
            line: statement.line,
            name,
        })
    }

    fn cell(&self, statement: &Statement<'a>, scale: &Scale) -> Result<Cell, ReadError> {
        let (names, body) = self.group(statement)?;
        let name = self.group_name(statement, names)?;
        let mut seen = BTreeMap::new();
        let mut area = None;
        let mut pins: Vec<Pin> = Vec::new();
        for item in body {
            match item.name {
                "area" => {
                    self.once(&mut seen, item)?;
                    area = Some(self.number(item)?);
                }
                "pin" => {
                    for pin in self.pins(item, scale)? {
                        if let Some(other) = pins.iter().find(|other| other.name == pin.name) {
                            return Err(self.error(
                                item.line,
                                format!(
                                    "pin {} of cell {} is declared again, first on line {}",
                                    pin.name, name, other.line
                                ),
                            ));
                        }
                        pins.push(pin);
                    }
                }
                _ => {}
            }
        }
        Ok(Cell { name, area, pins, line: statement.line })
    }

    /// A pin group, which may name several pins that share its attributes.
    fn pins(&self, statement: &Statement<'a>, scale: &Scale) -> Result<Vec<Pin>, ReadError> {
        let (names, body) = self.group(statement)?;
        if names.is_empty() || names.iter().any(|name| name.text.is_empty()) {
            return Err(self.error(statement.line, "pin group needs a name".to_string()));
        }
        let mut seen = BTreeMap::new();
        let mut pin = Pin {
            name: String::new(),
            direction: None,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            function: None,
            three_state: None,
            timing: Vec::new(),
            line: statement.line,
        };
        for item in body {
            let capacitance = match item.name {
                "capacitance" => Some(&mut pin.capacitance),
                "rise_capacitance" => Some(&mut pin.rise_capacitance),
                "fall_capacitance" => Some(&mut pin.fall_capacitance),
                _ => None,
            };
            if let Some(slot) = capacitance {
                self.once(&mut seen, item)?;
                *slot = Some(self.number(item)? * scale.capacitance.si);
                continue;
            }
            match item.name {
                "direction" => {
                    self.once(&mut seen, item)?;
                    pin.direction = Some(self.text(item)?);
                }
                "function" => {
                    self.once(&mut seen, item)?;
                    pin.function = Some(self.text(item)?);
                }
                "three_state" => {
                    self.once(&mut seen, item)?;
                    pin.three_state = Some(self.text(item)?);
                }
                "timing" => pin.timing.push(self.timing(item, scale)?),
                _ => {}
            }
        }
        Ok(names.iter().map(|name| Pin { name: name.text.to_string(), ..pin.clone() }).collect())
    }

    fn timing(&self, statement: &Statement<'a>, scale: &Scale) -> Result<Timing, ReadError> {
        let (_, body) = self.group(statement)?;
        let mut seen = BTreeMap::new();
        let mut related_pin = None;
        let mut timing = Timing {
            related_pin: String::new(),
            timing_sense: None,
            timing_type: None,
            cell_rise: None,
            cell_fall: None,
            rise_transition: None,
            fall_transition: None,
            line: statement.line,
        };
        for item in body {
            let table = match item.name {
                "cell_rise" => Some(&mut timing.cell_rise),
                "cell_fall" => Some(&mut timing.cell_fall),
                "rise_transition" => Some(&mut timing.rise_transition),
                "fall_transition" => Some(&mut timing.fall_transition),
                _ => None,
            };
            if let Some(slot) = table {
                self.once(&mut seen, item)?;
                *slot = Some(self.table(item, scale)?);
                continue;
            }
            match item.name {
                "related_pin" => {
                    self.once(&mut seen, item)?;
                    related_pin = Some(self.text(item)?);
                }
                "timing_sense" => {
                    self.once(&mut seen, item)?;
                    timing.timing_sense = Some(self.text(item)?);
                }
                "timing_type" => {
                    self.once(&mut seen, item)?;
                    timing.timing_type = Some(self.text(item)?);
                }
                _ => {}
            }
        }
        timing.related_pin =
            related_pin.ok_or_else(|| self.error(statement.line, "timing group has no related_pin".to_string()))?;
        Ok(timing)
    }

    fn table(&self, statement: &Statement<'a>, scale: &Scale) -> Result<Table, ReadError> {
        let (names, body) = self.group(statement)?;
        let template = self.group_name(statement, names)?;
        if template == "scalar" {
            return self.scalar(statement, body, scale);
        }
        match scale.templates.get(&template) {
            None => {
                return Err(self.error(
                    statement.line,
                    format!("{} uses template {}, which the library does not declare", statement.name, template),
                ))
            }
            Some((Some(first), Some(second))) if first == TRANSITION_VARIABLE && second == LOAD_VARIABLE => {}
            Some(_) => {
                return Err(self.error(
                    statement.line,
                    format!(
                        "{} uses template {}, whose variables are not {} and {}",
                        statement.name, template, TRANSITION_VARIABLE, LOAD_VARIABLE
                    ),
                ))
            }
        }

        let mut seen = BTreeMap::new();
        let mut index_1 = None;
        let mut index_2 = None;
        let mut rows = None;
        for item in body {
            match item.name {
                "index_1" | "index_2" | "values" => self.once(&mut seen, item)?,
                _ => continue,
            }
            let lists = match &item.body {
                Body::Complex(lists) if !lists.is_empty() => lists,
                _ => {
                    return Err(
                        self.error(item.line, format!("`{}` expects the form `{} (\"...\");`", item.name, item.name))
                    )
                }
            };
            match item.name {
                "index_1" | "index_2" => {
                    let [list] = lists.as_slice() else {
                        return Err(self.error(item.line, format!("`{}` expects one quoted list", item.name)));
                    };
                    let unit = if item.name == "index_1" { scale.time } else { scale.capacitance };
                    let values = self.numbers(list, unit.si)?;
                    if item.name == "index_1" {
                        index_1 = Some(values);
                    } else {
                        index_2 = Some(values);
                    }
                }
                _ => {
                    let mut table = Vec::new();
                    for list in lists {
                        table.push((list, self.numbers(list, scale.time.si)?));
                    }
                    rows = Some((item, table));
                }
            }
        }

        let missing = |what: &str| self.error(statement.line, format!("{} has no {}", statement.name, what));
        let index_1 = index_1.ok_or_else(|| missing("index_1"))?;
        let index_2 = index_2.ok_or_else(|| missing("index_2"))?;
        let (values_statement, rows) = rows.ok_or_else(|| missing("values"))?;
        if rows.len() != index_1.len() {
            return Err(self.error(
                values_statement.line,
                format!("{} values have {} rows for {} index_1 entries", statement.name, rows.len(), index_1.len()),
            ));
        }
        for (row, (list, values)) in rows.iter().enumerate() {
            if values.len() != index_2.len() {
                return Err(self.error(
                    list.line,
                    format!(
                        "{} values row {} has {} entries for {} index_2 entries",
                        statement.name,
                        row,
                        values.len(),
                        index_2.len()
                    ),
                ));
            }
        }
        let table = Table { index_1, index_2, values: rows.into_iter().map(|(_, values)| values).collect() };
        table.check().map_err(|message| self.error(statement.line, format!("{}: {}", statement.name, message)))?;
        Ok(table)
    }

    /// Liberty's predefined `scalar` template: one value and no index.
    fn scalar(&self, statement: &Statement<'a>, body: &[Statement<'a>], scale: &Scale) -> Result<Table, ReadError> {
        let mut seen = BTreeMap::new();
        let mut value = None;
        for item in body {
            match item.name {
                "values" => self.once(&mut seen, item)?,
                "index_1" | "index_2" => {
                    return Err(self.error(item.line, format!("a scalar {} has no {}", statement.name, item.name)))
                }
                _ => continue,
            }
            let list = match &item.body {
                Body::Complex(lists) if lists.len() == 1 => &lists[0],
                _ => {
                    return Err(self
                        .error(item.line, format!("a scalar {} expects the form `values (\"...\");`", statement.name)))
                }
            };
            let numbers = self.numbers(list, scale.time.si)?;
            let [number] = numbers.as_slice() else {
                return Err(self.error(item.line, format!("a scalar {} has {} values", statement.name, numbers.len())));
            };
            value = Some(*number);
        }
        let value = value.ok_or_else(|| self.error(statement.line, format!("{} has no values", statement.name)))?;
        Ok(Table::scalar(value))
    }

    /// A quoted, comma-separated list of numbers, scaled to SI.
    fn numbers(&self, list: &Value<'a>, si: f64) -> Result<Vec<f64>, ReadError> {
        let mut values = Vec::new();
        for piece in list.text.split(',') {
            let trimmed = piece.trim_matches(|c: char| c.is_whitespace() || c == '\\');
            let at = if trimmed.is_empty() { piece } else { trimmed };
            let value = number(trimmed).map_err(|message| self.error(list.line_of(at), message))?;
            values.push(value * si);
        }
        Ok(values)
    }
}

// pins and polarity

/// A single pin name, possibly negated with `!` or a trailing `'`, inside any number of parentheses.
pub fn literal(expression: &str) -> Result<(String, bool), String> {
    let garbled = || format!("`{}` is not a single pin or its negation", expression);
    let mut text = expression.trim();
    let mut negated = false;
    loop {
        if let Some(inner) = text.strip_prefix('(').and_then(|rest| rest.strip_suffix(')')) {
            text = inner.trim();
        } else if let Some(inner) = text.strip_prefix('!').or_else(|| text.strip_suffix('\'')) {
            if negated {
                return Err(garbled());
            }
            negated = true;
            text = inner.trim();
        } else {
            break;
        }
    }
    let plain = text.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if plain {
        Ok((text.to_string(), negated))
    } else {
        Err(garbled())
    }
}

/// Input pin and inversion from Z's function.
pub fn input_of(function: &str) -> Result<(String, bool), String> {
    literal(function).map_err(|message| format!("function {}", message))
}

/// Enable pin and the level that turns the driver on, from three_state, which is true while Z floats.
pub fn enable_of(three_state: &str) -> Result<(String, Level), String> {
    let (pin, negated) = literal(three_state).map_err(|message| format!("three_state {}", message))?;
    Ok((pin, if negated { Level::High } else { Level::Low }))
}

pub fn arc_kind(timing_type: Option<&str>) -> Result<ArcKind, String> {
    match timing_type {
        None | Some("combinational") => Ok(ArcKind::Combinational),
        Some("three_state_enable") => Ok(ArcKind::ThreeStateEnable),
        Some("three_state_disable") => Ok(ArcKind::ThreeStateDisable),
        Some(other) => Err(format!("timing_type {} has no bench", other)),
    }
}

/// What the library says about a driver's pins.
#[derive(Debug, Clone, PartialEq)]
pub struct Reading {
    pub input: String,
    pub inverting: bool,
    pub enable: String,
    pub enable_level: Level,
    /// Z's own capacitance (F) for a rising and a falling edge
    pub z_rise: f64,
    pub z_fall: f64,
}

impl Reading {
    pub fn z(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.z_rise,
            Edge::Fall => self.z_fall,
        }
    }

    pub fn sense(&self, kind: ArcKind) -> Sense {
        kind.sense(self.inverting, self.enable_level)
    }

    pub fn related(&self, kind: ArcKind) -> &str {
        match kind {
            ArcKind::Combinational => &self.input,
            ArcKind::ThreeStateEnable | ArcKind::ThreeStateDisable => &self.enable,
        }
    }
}

/// What the library says about a gate: Y's function and, for each input in pin order, the state of
/// the other input under which it moves Y and the sense.
#[derive(Debug, Clone, PartialEq)]
pub struct GateReading {
    pub function: String,
    pub inputs: Vec<Sensitised>,
}

impl GateReading {
    pub fn input(&self, pin: &str) -> Option<&Sensitised> {
        self.inputs.iter().find(|input| input.pin == pin)
    }
}

pub fn gate_reading(cell: &Cell) -> Result<GateReading, String> {
    let output = crate::common::GATE_OUTPUT;
    let y = cell.pin(output).ok_or_else(|| format!("cell {} has no pin {}", cell.name, output))?;
    if y.direction.as_deref() != Some("output") {
        return Err(format!("cell {} pin {} is not an output", cell.name, output));
    }
    if y.three_state.is_some() {
        return Err(format!("cell {} pin {} of a gate is three-state", cell.name, output));
    }
    let function = y.function.as_deref().ok_or_else(|| format!("cell {} pin {} has no function", cell.name, output))?;
    let inputs: Vec<String> =
        cell.pins.iter().filter(|pin| pin.direction.as_deref() == Some("input")).map(|pin| pin.name.clone()).collect();
    let expression = function::parse(function)
        .map_err(|message| format!("cell {} pin {}: function {}", cell.name, output, message))?;
    let inputs = function::sensitise(&expression, &inputs)
        .map_err(|message| format!("cell {} pin {}: {}", cell.name, output, message))?;
    Ok(GateReading { function: function.to_string(), inputs })
}

pub fn reading(cell: &Cell) -> Result<Reading, String> {
    let z = cell.pin("Z").ok_or_else(|| format!("cell {} has no pin Z", cell.name))?;
    if z.direction.as_deref() != Some("output") {
        return Err(format!("cell {} pin Z is not an output", cell.name));
    }
    let function = z.function.as_deref().ok_or_else(|| format!("cell {} pin Z has no function", cell.name))?;
    let three_state = z.three_state.as_deref().ok_or_else(|| format!("cell {} pin Z has no three_state", cell.name))?;
    let (input, inverting) = input_of(function).map_err(|message| format!("cell {} pin Z: {}", cell.name, message))?;
    let (enable, enable_level) =
        enable_of(three_state).map_err(|message| format!("cell {} pin Z: {}", cell.name, message))?;
    if input == enable {
        return Err(format!("cell {}: function and three_state both use pin {}", cell.name, input));
    }
    for pin in [&input, &enable] {
        match cell.pin(pin) {
            Some(found) if found.direction.as_deref() == Some("input") => {}
            _ => return Err(format!("cell {} has no input pin {}", cell.name, pin)),
        }
    }
    let capacitance = |value: Option<f64>, what: &str| match value {
        Some(value) if value > 0.0 => Ok(value),
        Some(value) => Err(format!("cell {} pin Z {} is {} F", cell.name, what, value)),
        None => Err(format!("cell {} pin Z has no {}", cell.name, what)),
    };
    Ok(Reading {
        input,
        inverting,
        enable,
        enable_level,
        z_rise: capacitance(z.rise_capacitance, "rise_capacitance")?,
        z_fall: capacitance(z.fall_capacitance, "fall_capacitance")?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn disable_bench_reads_back_whole_or_fails() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/sample.lib");
        let text = fs::read_to_string(&path).unwrap();
        let library = parse(&text, &path).unwrap();
        assert_eq!(library.disable, Some(Disable { pull_ratio: 25.0, change_pct: 10.0 }));
        let release = library
            .cell("sky130_fd_sc_hd__einvn_4")
            .unwrap()
            .pin("Z")
            .unwrap()
            .timing
            .iter()
            .find(|timing| timing.timing_type.as_deref() == Some("three_state_disable"))
            .unwrap();
        assert_eq!(release.rise_transition, Some(Table::scalar(0.0)));
        assert!(release.cell_rise.as_ref().is_some_and(|table| table.check().is_ok()));

        for (line, missing) in [
            ("  zd_disable_change_pct : 10;\n", writer::CHANGE_PCT),
            ("  zd_disable_pull_ratio : 25;\n", writer::PULL_RATIO),
        ] {
            let error = parse(&text.replace(line, ""), &path).unwrap_err();
            assert!(error.message.contains(&format!("has no {missing}")), "{error}");
        }
        let error =
            parse(&text.replace("zd_disable_change_pct : 10;", "zd_disable_change_pct : ten;"), &path).unwrap_err();
        assert!(error.message.contains("zd_disable_change_pct"), "{error}");
        for (from, to, wanted) in [
            (
                "        rise_transition (scalar) {\n          values (\"0\");",
                "        rise_transition (scalar) {\n          values (\"0, 1\");",
                "has 2 values",
            ),
            (
                "        rise_transition (scalar) {\n          values (\"0\");",
                "        rise_transition (scalar) {\n          index_1 (\"1\");\n          values (\"0\");",
                "has no index_1",
            ),
            (
                "        rise_transition (scalar) {\n          values (\"0\");",
                "        rise_transition (scalar) {",
                "has no values",
            ),
        ] {
            assert_eq!(text.matches(from).count(), 1);
            let error = parse(&text.replacen(from, to, 1), &path).unwrap_err();
            assert!(error.message.contains(wanted), "{error}");
        }
    }

    const SMALL: &str = include_str!("../../tests/cases/libread/small.lib");

    fn small() -> Library {
        parse(SMALL, Path::new("small.lib")).expect("the case library reads")
    }

    fn fails(text: &str) -> ReadError {
        parse(text, Path::new("broken.lib")).expect_err("the library must not read")
    }

    fn replaced(old: &str, new: &str) -> String {
        assert_eq!(SMALL.matches(old).count(), 1, "`{old}` must occur once in the case");
        SMALL.replacen(old, new, 1)
    }

    fn line_of(text: &str, needle: &str) -> usize {
        let offset = text.find(needle).expect("needle in text");
        text[..offset].matches('\n').count() + 1
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs().max(1e-30)
    }

    #[test]
    fn reads_the_case_library() {
        let library = small();
        assert_eq!(library.name, "case_small");
        assert_eq!(library.time_unit, Unit { multiplier: 1.0, symbol: "ns".to_string(), si: 1e-9 });
        assert!(close(library.capacitive_load_unit.si, 1e-12));
        assert_eq!(library.thresholds.input_threshold_pct_rise, Some(50.0));
        assert_eq!(library.thresholds.slew_lower_threshold_pct_fall, Some(30.0));
        assert_eq!(library.thresholds.slew_upper_threshold_pct_rise, Some(70.0));
        assert_eq!(library.thresholds.slew_derate_from_library, Some(0.5));

        let conditions = library.conditions().unwrap();
        assert_eq!(conditions.name, "typical_25C_1v50");
        assert_eq!(conditions.voltage, 1.5);
        assert_eq!(conditions.temperature, 25.0);

        let names: Vec<&str> = library.cells.iter().map(|cell| cell.name.as_str()).collect();
        assert_eq!(names, ["case_buf", "case_inv"]);
        let buffer = library.cell("case_buf").unwrap();
        assert_eq!(buffer.area, Some(7.5));
        let pins: Vec<&str> = buffer.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(pins, ["A", "OE_N", "Z"]);

        let input = buffer.pin("A").unwrap();
        assert_eq!(input.direction.as_deref(), Some("input"));
        assert!(close(input.capacitance.unwrap(), 2e-15));
        assert!(close(input.rise_capacitance.unwrap(), 1.9e-15));
        assert!(close(input.fall_capacitance.unwrap(), 2.1e-15));

        let z = buffer.pin("Z").unwrap();
        assert_eq!(z.direction.as_deref(), Some("output"));
        assert_eq!(z.function.as_deref(), Some("A"));
        assert_eq!(z.three_state.as_deref(), Some("OE_N"));
        assert!(close(z.rise_capacitance.unwrap(), 3e-15));
        assert!(close(z.fall_capacitance.unwrap(), 3.2e-15));
        assert_eq!(z.timing.len(), 2);

        let combinational = &z.timing[0];
        assert_eq!(combinational.related_pin, "A");
        assert_eq!(combinational.timing_sense.as_deref(), Some("positive_unate"));
        assert_eq!(combinational.timing_type, None);
        let rise = combinational.cell_rise.as_ref().unwrap();
        assert_eq!(rise.index_1.len(), 3);
        assert_eq!(rise.index_2.len(), 2);
        assert!(close(rise.index_1[2], 0.4e-9));
        assert!(close(rise.index_2[1], 0.02e-12));
        assert!(close(rise.values[0][0], 0.11e-9));
        assert!(close(rise.values[2][1], 0.41e-9));
        assert!(combinational.cell_fall.is_some());
        assert!(combinational.rise_transition.is_some());
        assert!(combinational.fall_transition.is_some());

        let enable = &z.timing[1];
        assert_eq!(enable.related_pin, "OE_N");
        assert_eq!(enable.timing_type.as_deref(), Some("three_state_enable"));
        let fall = enable.fall_transition.as_ref().unwrap();
        assert!(close(fall.values[1][0], 0.05e-9));

        let inverter = library.cell("case_inv").unwrap();
        assert_eq!(inverter.pin("Z").unwrap().function.as_deref(), Some("(!A)"));
        assert_eq!(inverter.pin("Z").unwrap().three_state.as_deref(), Some("(!OE)"));
        assert!(inverter.pin("Z").unwrap().timing.is_empty());
    }

    #[test]
    fn reads_the_case_file() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/libread/small.lib");
        assert_eq!(read(&path).unwrap(), small());
        let absent = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/libread/absent.lib");
        let error = read(&absent).unwrap_err();
        assert_eq!(error.line, None);
        assert!(error.message.contains("cannot read"), "{error}");
    }

    /// Every case library against the Library that the reader gave before it shared the header's
    /// grammar, kept as `{:#?}` text, which writes every f64 exactly.
    #[test]
    fn case_libraries_read_as_before() {
        let directory = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/libread");
        let mut cases: Vec<PathBuf> = std::fs::read_dir(&directory)
            .expect("the case directory lists")
            .map(|entry| entry.expect("the case directory lists").path())
            .filter(|path| path.extension().is_some_and(|extension| extension == "lib"))
            .collect();
        cases.sort();
        let names: Vec<String> =
            cases.iter().map(|path| path.file_name().unwrap().to_string_lossy().to_string()).collect();
        assert_eq!(names, ["layout.lib", "small.lib"]);
        for path in cases {
            let expected = std::fs::read_to_string(path.with_extension("expected"))
                .unwrap_or_else(|error| panic!("{}: no expected Library: {error}", path.display()));
            let library = read(&path).unwrap_or_else(|error| panic!("{error}"));
            assert_eq!(format!("{library:#?}\n"), expected, "{}", path.display());
        }
    }

    #[test]
    fn broken_statements_fail_with_their_line() {
        let cases = [
            ("garbled_statement.lib", 10, "expected `:` or `(` after the name"),
            ("missing_semicolon.lib", 3, "expected `;` after the value in `time_unit` from line 2"),
            ("unclosed_group.lib", 17, "group `operating_conditions` is not closed"),
        ];
        for (name, line, message) in cases {
            let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/grammar").join(name);
            let error = read(&path).unwrap_err();
            assert_eq!(error.line, Some(line), "{error}");
            assert!(error.message.contains(message), "{error}");
        }
    }

    #[test]
    fn forms_outside_liberty_fail() {
        for line in ["area : 7.5; // square micrometres", "area : 7.5;;"] {
            let text = replaced("area : 7.5;", line);
            let error = fails(&text);
            assert_eq!(error.line, Some(line_of(&text, line)), "{error}");
            assert!(error.message.contains("expected an attribute, a group or `}`"), "{error}");
        }

        let end = "      }\n    }\n  }\n  cell (\"case_inv\")";
        let text = replaced(end, &end.replacen("  }\n  cell", "  };\n  cell", 1));
        let error = fails(&text);
        assert_eq!(error.line, Some(line_of(&text, "};")), "{error}");
    }

    #[test]
    fn units_outside_liberty_fail() {
        for time in ["\"1fs\"", "\"1ms\"", "\"1s\"", "\"1 ns\"", "\"1ns \""] {
            let text = replaced("time_unit : \"1ns\";", &format!("time_unit : {time};"));
            let error = fails(&text);
            assert_eq!(error.line, Some(line_of(&text, "time_unit")), "{time}");
            assert!(error.message.starts_with("time_unit: "), "{error}");
        }
        for symbol in ["nf", "uf"] {
            let text = replaced("capacitive_load_unit (1, pf);", &format!("capacitive_load_unit (1, {symbol});"));
            assert!(fails(&text).message.contains("unknown unit"), "{symbol}");
        }
        let text = replaced("time_unit : \"1ns\";", "time_unit : \"1us\";");
        assert_eq!(parse(&text, Path::new("us.lib")).unwrap().time_unit.si, 1e-6);
    }

    #[test]
    fn converts_other_units() {
        let text = replaced("time_unit : \"1ns\";", "time_unit : \"10ps\";")
            .replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);");
        let library = parse(&text, Path::new("units.lib")).unwrap();
        let table = library.cell("case_buf").unwrap().pin("Z").unwrap().timing[0].cell_rise.clone().unwrap();
        assert!(close(table.index_1[2], 0.4 * 10e-12));
        assert!(close(table.index_2[1], 0.02e-15));
        assert!(close(table.values[2][1], 0.41 * 10e-12));
        assert!(close(library.cell("case_buf").unwrap().pin("A").unwrap().capacitance.unwrap(), 2e-18));
    }

    #[test]
    fn garbled_table_number_fails_with_its_line() {
        let text = replaced("\"0.21, 0.26\"", "\"0.21, 0.2x6\"");
        let error = fails(&text);
        assert_eq!(error.line, Some(line_of(&text, "0.2x6")));
        assert!(error.message.contains("0.2x6"), "{error}");
    }

    #[test]
    fn garbled_attribute_number_fails_with_its_line() {
        let text = replaced("capacitance : 0.002;", "capacitance : 0.00.2;");
        let error = fails(&text);
        assert_eq!(error.line, Some(line_of(&text, "0.00.2")));
    }

    #[test]
    fn garbled_index_number_fails_with_its_line() {
        let text = replaced(
            "index_1 (\"0.05, 0.1, 0.4\");\n          index_2 (\"0.01, 0.02\");\n          values (\"0.11",
            "index_1 (\"0.05, nan, 0.4\");\n          index_2 (\"0.01, 0.02\");\n          values (\"0.11",
        );
        let error = fails(&text);
        assert_eq!(error.line, Some(line_of(&text, "nan")));
        let text = replaced("values (\"0.11, 0.16\"", "values (\"0.11,, 0.16\"");
        let error = fails(&text);
        assert_eq!(error.line, Some(line_of(&text, "0.11,,")));
    }

    #[test]
    fn table_with_an_extra_row_fails() {
        let text = replaced("\"0.36, 0.41\");", "\"0.36, 0.41\", \\\n                  \"0.46, 0.51\");");
        let error = fails(&text);
        assert_eq!(error.line, Some(line_of(&text, "values (\"0.11, 0.16\"")));
        assert!(error.message.contains("4 rows for 3 index_1 entries"), "{error}");
    }

    #[test]
    fn table_row_with_a_missing_column_fails() {
        let text = replaced("\"0.21, 0.26\"", "\"0.21\"");
        let error = fails(&text);
        assert_eq!(error.line, Some(line_of(&text, "\"0.21\"")));
        assert!(error.message.contains("row 1 has 1 entries for 2 index_2 entries"), "{error}");
    }

    #[test]
    fn table_with_an_extra_column_fails() {
        let text = replaced("\"0.21, 0.26\"", "\"0.21, 0.26, 0.31\"");
        let error = fails(&text);
        assert_eq!(error.line, Some(line_of(&text, "0.21, 0.26, 0.31")));
    }

    #[test]
    fn table_without_values_or_index_fails() {
        let text = replaced(
            "index_2 (\"0.01, 0.02\");\n          values (\"0.11",
            "index_9 (\"0.01, 0.02\");\n          values (\"0.11",
        );
        let error = fails(&text);
        assert!(error.message.contains("cell_rise has no index_2"), "{error}");
        assert_eq!(error.line, Some(line_of(&text, "cell_rise")));
    }

    #[test]
    fn decreasing_index_fails() {
        let text = replaced(
            "index_1 (\"0.05, 0.1, 0.4\");\n          index_2 (\"0.01, 0.02\");\n          values (\"0.11",
            "index_1 (\"0.05, 0.5, 0.4\");\n          index_2 (\"0.01, 0.02\");\n          values (\"0.11",
        );
        let error = fails(&text);
        assert!(error.message.contains("not strictly increasing"), "{error}");
    }

    #[test]
    fn undeclared_or_swapped_template_fails() {
        let text = replaced("lu_table_template (case_3x2)", "lu_table_template (case_other)");
        assert!(fails(&text).message.contains("does not declare"));
        let text = replaced(
            "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"1, 2, 3\")",
            "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;\n    index_1 (\"1, 2, 3\")",
        );
        assert!(fails(&text).message.contains("whose variables are not"));
    }

    #[test]
    fn missing_units_fail_at_the_library() {
        let library_line = line_of(SMALL, "library (");
        for unit in ["time_unit : \"1ns\";", "capacitive_load_unit (1, pf);"] {
            let error = fails(&replaced(unit, ""));
            assert_eq!(error.line, Some(library_line), "{error}");
            assert!(error.message.contains(unit.split([' ', '(']).next().unwrap()), "{error}");
        }
        let error = fails(&replaced("voltage_unit : \"1V\";", ""));
        assert!(error.message.contains("voltage_unit"), "{error}");
    }

    #[test]
    fn unknown_or_garbled_units_fail() {
        let text = replaced("time_unit : \"1ns\";", "time_unit : \"1nx\";");
        let error = fails(&text);
        assert_eq!(error.line, Some(line_of(&text, "1nx")));
        assert!(error.message.contains("unknown unit"), "{error}");
        assert!(fails(&replaced("time_unit : \"1ns\";", "time_unit : \"ns\";")).message.contains("no number"));
        assert!(fails(&replaced("capacitive_load_unit (1, pf);", "capacitive_load_unit (0, pf);"))
            .message
            .contains("above 0"));
        assert!(fails(&replaced("capacitive_load_unit (1, pf);", "capacitive_load_unit (pf);"))
            .message
            .contains("expects the form"));
    }

    #[test]
    fn unterminated_group_fails_at_its_opening_line() {
        let cut_at = SMALL.find("      timing () {\n        related_pin : \"OE_N\"").unwrap();
        let text = &SMALL[..cut_at + "      timing () {\n".len()];
        let error = fails(text);
        assert_eq!(error.line, Some(line_of(SMALL, "      timing () {\n        related_pin : \"OE_N\"")));
        assert!(error.message.contains("group `timing` is not closed"), "{error}");

        let text = SMALL.trim_end().strip_suffix('}').unwrap();
        let error = fails(text);
        assert_eq!(error.line, Some(line_of(SMALL, "library (")));
        assert!(error.message.contains("group `library` is not closed"), "{error}");
    }

    #[test]
    fn unterminated_string_and_comment_fail() {
        let text = replaced("function : \"A\";", "function : \"A;");
        let error = fails(&text);
        assert_eq!(error.line, Some(line_of(&text, "function : \"A;")));
        assert!(error.message.contains("string"), "{error}");

        let text = replaced("/* pin groups */", "/* pin groups");
        let error = fails(&text);
        assert_eq!(error.line, Some(line_of(&text, "/* pin groups")));
        assert!(error.message.contains("comment"), "{error}");
    }

    #[test]
    fn syntax_errors_carry_their_line() {
        let text = replaced("area : 7.5;", "area : 7.5");
        let error = fails(&text);
        assert_eq!(error.line, Some(line_of(&text, "area : 7.5") + 1));
        assert!(error.message.contains("`;`"), "{error}");

        let text = replaced("direction : output;", "direction output;");
        let error = fails(&text);
        assert_eq!(error.line, Some(line_of(&text, "direction output")));

        let text = format!("{SMALL}}}\n");
        assert!(fails(&text).message.contains("closes no group"));
        assert!(fails("").message.contains("no library group"));
        assert!(fails(&format!("{SMALL}library (again) {{ }}\n")).message.contains("second library"));
    }

    #[test]
    fn repeated_attributes_fail() {
        let text = replaced("area : 7.5;", "area : 7.5;\n    area : 8;");
        let error = fails(&text);
        assert_eq!(error.line, Some(line_of(&text, "area : 8;")));
        assert!(error.message.contains("again"), "{error}");
    }

    #[test]
    fn timing_without_related_pin_fails() {
        let text = replaced("related_pin : \"OE_N\";", "");
        let error = fails(&text);
        assert!(error.message.contains("related_pin"), "{error}");
    }

    #[test]
    fn conditions_are_picked_by_default_or_alone() {
        let mut library = small();
        library.default_operating_conditions = None;
        assert_eq!(library.conditions().unwrap().name, "typical_25C_1v50");
        library.operating_conditions.push(Conditions {
            name: "slow".to_string(),
            voltage: 1.3,
            temperature: 100.0,
            line: 1,
        });
        assert!(library.conditions().is_err());
        library.default_operating_conditions = Some("slow".to_string());
        assert_eq!(library.conditions().unwrap().voltage, 1.3);
        library.default_operating_conditions = Some("fast".to_string());
        assert!(library.conditions().is_err());
        library.operating_conditions.clear();
        library.default_operating_conditions = None;
        assert!(library.conditions().is_err());
    }

    #[test]
    fn a_pin_group_may_name_several_pins() {
        let text = replaced("pin (\"OE_N\") {", "pin (OE_N, EXTRA) {");
        let library = parse(&text, Path::new("pins.lib")).unwrap();
        let cell = library.cell("case_buf").unwrap();
        assert_eq!(cell.pin("EXTRA").unwrap().capacitance, cell.pin("OE_N").unwrap().capacitance);
    }

    // pins and polarity

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs().max(1e-30)
    }

    #[test]
    fn function_gives_input_and_inversion() {
        assert_eq!(input_of("A"), Ok(("A".to_string(), false)));
        assert_eq!(input_of("(!A)"), Ok(("A".to_string(), true)));
        assert_eq!(input_of("!A"), Ok(("A".to_string(), true)));
        assert_eq!(input_of("A'"), Ok(("A".to_string(), true)));
        assert_eq!(input_of(" ( ( !A_1 ) ) "), Ok(("A_1".to_string(), true)));
        assert_eq!(input_of("!(A)"), Ok(("A".to_string(), true)));
    }

    #[test]
    fn three_state_gives_enable_and_level() {
        assert_eq!(enable_of("TE_B"), Ok(("TE_B".to_string(), Level::Low)));
        assert_eq!(enable_of("(!TE)"), Ok(("TE".to_string(), Level::High)));
        assert_eq!(enable_of("TE'"), Ok(("TE".to_string(), Level::High)));
    }

    #[test]
    fn garbled_expressions_fail() {
        for garbled in
            ["", " ", "()", "(!A", "!A)", "A B", "A&B", "(A)|(B)", "A+B", "!!A", "!A'", "!", "'", "1A", "(!)", "A!"]
        {
            assert!(input_of(garbled).is_err(), "function `{garbled}` was taken");
            assert!(enable_of(garbled).is_err(), "three_state `{garbled}` was taken");
        }
    }

    #[test]
    fn timing_type_gives_arc_kind() {
        assert_eq!(arc_kind(None), Ok(ArcKind::Combinational));
        assert_eq!(arc_kind(Some("combinational")), Ok(ArcKind::Combinational));
        assert_eq!(arc_kind(Some("three_state_enable")), Ok(ArcKind::ThreeStateEnable));
        assert_eq!(arc_kind(Some("three_state_disable")), Ok(ArcKind::ThreeStateDisable));
        assert!(arc_kind(Some("setup_rising")).is_err());
        assert!(arc_kind(Some("")).is_err());
    }

    #[test]
    fn reading_takes_the_library_not_the_name() {
        let library = small();
        let buffer = reading(library.cell("case_buf").unwrap()).unwrap();
        assert_eq!(buffer.input, "A");
        assert!(!buffer.inverting);
        assert_eq!(buffer.enable, "OE_N");
        assert_eq!(buffer.enable_level, Level::Low);
        assert!(near(buffer.z(Edge::Rise), 3e-15));
        assert!(near(buffer.z(Edge::Fall), 3.2e-15));
        assert_eq!(buffer.sense(ArcKind::Combinational), Sense::PositiveUnate);
        assert_eq!(buffer.sense(ArcKind::ThreeStateEnable), Sense::NegativeUnate);

        let inverter = reading(library.cell("case_inv").unwrap()).unwrap();
        assert!(inverter.inverting);
        assert_eq!(inverter.enable, "OE");
        assert_eq!(inverter.enable_level, Level::High);
        assert_eq!(inverter.sense(ArcKind::Combinational), Sense::NegativeUnate);
        assert_eq!(inverter.sense(ArcKind::ThreeStateEnable), Sense::PositiveUnate);
    }

    #[test]
    fn reading_fails_on_a_broken_z() {
        let base = small();
        let cell = |change: &dyn Fn(&mut Pin)| {
            let mut cell = base.cell("case_buf").unwrap().clone();
            change(cell.pins.iter_mut().find(|pin| pin.name == "Z").unwrap());
            reading(&cell)
        };
        assert!(cell(&|z| z.function = Some("A & OE_N".to_string())).unwrap_err().contains("function"));
        assert!(cell(&|z| z.three_state = Some("(!OE_N".to_string())).unwrap_err().contains("three_state"));
        assert!(cell(&|z| z.function = None).is_err());
        assert!(cell(&|z| z.three_state = None).is_err());
        assert!(cell(&|z| z.function = Some("B".to_string())).unwrap_err().contains("no input pin B"));
        assert!(cell(&|z| z.three_state = Some("A".to_string())).unwrap_err().contains("both use"));
        assert!(cell(&|z| z.rise_capacitance = None).unwrap_err().contains("rise_capacitance"));
        assert!(cell(&|z| z.fall_capacitance = Some(0.0)).unwrap_err().contains("fall_capacitance"));
        assert!(cell(&|z| z.direction = Some("input".to_string())).unwrap_err().contains("not an output"));
        assert!(cell(&|z| z.name = "Y".to_string()).unwrap_err().contains("no pin Z"));
    }

    fn nand() -> Cell {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gates/nand2.lib");
        read(&path).unwrap().cell("zd_case_nand2").expect("the case holds zd_case_nand2").clone()
    }

    fn gate_read(change: &dyn Fn(&mut Cell)) -> Result<GateReading, String> {
        let mut cell = nand();
        change(&mut cell);
        gate_reading(&cell)
    }

    fn y(cell: &mut Cell) -> &mut Pin {
        cell.pins.iter_mut().find(|pin| pin.name == "Y").expect("pin Y")
    }

    #[test]
    fn a_nand_holds_each_input_with_the_other_high() {
        let reading = gate_reading(&nand()).unwrap();
        assert_eq!(reading.function, "!(A&B)");
        let pins: Vec<&str> = reading.inputs.iter().map(|input| input.pin.as_str()).collect();
        assert_eq!(pins, ["A", "B"]);
        for (pin, other) in [("A", "B"), ("B", "A")] {
            let input = reading.input(pin).unwrap();
            assert_eq!(input.side, vec![(other.to_string(), Level::High)], "{pin}");
            assert!(input.inverting, "{pin}");
            assert_eq!(input.forced, Some(true), "{pin}");
        }
        assert!(reading.input("Y").is_none());
        assert!(reading.input("C").is_none());

        let nor = gate_read(&|cell| y(cell).function = Some("!(A|B)".to_string())).unwrap();
        assert_eq!(nor.input("B").unwrap().side, vec![("A".to_string(), Level::Low)]);
        let and = gate_read(&|cell| y(cell).function = Some("A B".to_string())).unwrap();
        assert!(!and.input("A").unwrap().inverting);
    }

    #[test]
    fn a_gate_with_a_broken_y_fails() {
        let fails = |change: &dyn Fn(&mut Cell), wanted: &str| {
            let error = gate_read(change).unwrap_err();
            assert!(error.contains(wanted), "`{error}` lacks `{wanted}`");
        };
        fails(&|cell| y(cell).three_state = Some("!B".to_string()), "pin Y of a gate is three-state");
        fails(&|cell| y(cell).name = "Z".to_string(), "cell zd_case_nand2 has no pin Y");
        fails(&|cell| cell.pins.retain(|pin| pin.name != "Y"), "has no pin Y");
        fails(&|cell| y(cell).direction = Some("input".to_string()), "pin Y is not an output");
        fails(&|cell| y(cell).function = None, "pin Y has no function");
        fails(&|cell| y(cell).function = Some("!(A&C)".to_string()), "uses C, which is no input");
        fails(&|cell| y(cell).function = Some("!(A&".to_string()), "pin Y: function");
        fails(&|cell| y(cell).function = Some("A^B".to_string()), "under 2 states");
        fails(
            &|cell| {
                let mut third = cell.pin("A").unwrap().clone();
                third.name = "C".to_string();
                cell.pins.insert(2, third);
            },
            "3 inputs",
        );
        // an input pin whose direction is lost is no input of the function
        fails(
            &|cell| cell.pins.iter_mut().find(|pin| pin.name == "B").unwrap().direction = None,
            "uses B, which is no input",
        );
    }
}
