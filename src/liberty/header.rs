use std::fmt;
use std::fs::File;
use std::io::{BufRead, BufReader};
use std::path::{Path, PathBuf};

use nom::combinator::all_consuming;
use nom::error::ErrorKind;
use nom::number::complete::recognize_float;

use crate::common::{KitHeader, Unit};
use crate::liberty::grammar::{Body, Parser, Statement, SyntaxError};

#[derive(Debug, Clone, PartialEq)]
pub struct HeaderError {
    pub file: Option<PathBuf>,
    pub attribute: String,
    pub line: Option<usize>,
    pub message: String,
}

impl fmt::Display for HeaderError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match (&self.file, self.line) {
            (Some(file), Some(line)) => write!(f, "{}:{}: ", file.display(), line)?,
            (Some(file), None) => write!(f, "{}: ", file.display())?,
            (None, Some(line)) => write!(f, "line {}: ", line)?,
            (None, None) => {}
        }
        if !self.attribute.is_empty() {
            write!(f, "{}: ", self.attribute)?;
        }
        f.write_str(&self.message)
    }
}

impl std::error::Error for HeaderError {}

impl HeaderError {
    fn new(attribute: &str, line: Option<usize>, message: String) -> HeaderError {
        HeaderError { file: None, attribute: attribute.to_string(), line, message }
    }
}

pub fn read(path: &Path) -> Result<KitHeader, HeaderError> {
    let text = library_text(path)?;
    parse(&text).map_err(|mut error| {
        error.file = Some(path.to_path_buf());
        error
    })
}

/// Nominal conditions of a library, which name the corner its tables were made at.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Nominal {
    /// V
    pub voltage: f64,
    /// C
    pub temperature: f64,
}

pub fn read_nominal(path: &Path) -> Result<Nominal, HeaderError> {
    let text = library_text(path)?;
    nominal(&text).map_err(|mut error| {
        error.file = Some(path.to_path_buf());
        error
    })
}

pub fn nominal(text: &str) -> Result<Nominal, HeaderError> {
    let attributes = Attributes { list: library_attributes(text)? };
    Ok(Nominal { voltage: attributes.number("nom_voltage")?.0, temperature: attributes.number("nom_temperature")?.0 })
}

/// The library group up to its first cell.
fn library_text(path: &Path) -> Result<String, HeaderError> {
    let file_error = |line: Option<usize>, message: String| HeaderError {
        file: Some(path.to_path_buf()),
        attribute: String::new(),
        line,
        message,
    };

    let file = File::open(path).map_err(|error| file_error(None, format!("cannot open: {error}")))?;
    let mut reader = BufReader::new(file);

    // the cell groups make up nearly all of a kit library and are never needed here
    let mut bytes = Vec::new();
    let mut line = Vec::new();
    loop {
        line.clear();
        let count =
            reader.read_until(b'\n', &mut line).map_err(|error| file_error(None, format!("cannot read: {error}")))?;
        if count == 0 {
            break;
        }
        bytes.extend_from_slice(&line);
        if opens_cell(&line) {
            break;
        }
    }

    String::from_utf8(bytes).map_err(|error| {
        let valid = &error.as_bytes()[..error.utf8_error().valid_up_to()];
        let line = valid.iter().filter(|&&byte| byte == b'\n').count() + 1;
        file_error(Some(line), "text is not valid UTF-8".to_string())
    })
}

fn opens_cell(line: &[u8]) -> bool {
    line.trim_ascii_start().strip_prefix(b"cell").is_some_and(|rest| rest.trim_ascii_start().starts_with(b"("))
}

pub fn parse(text: &str) -> Result<KitHeader, HeaderError> {
    let attributes = Attributes { list: library_attributes(text)? };

    let threshold = |name: &str| {
        let (value, line) = attributes.number(name)?;
        if value > 0.0 && value < 100.0 {
            Ok((value, line))
        } else {
            Err(HeaderError::new(name, Some(line), format!("must lie strictly between 0 and 100, found {value}")))
        }
    };

    let input_rise = threshold("input_threshold_pct_rise")?;
    let input_fall = threshold("input_threshold_pct_fall")?;
    let output_rise = threshold("output_threshold_pct_rise")?;
    let output_fall = threshold("output_threshold_pct_fall")?;
    let lower_rise = threshold("slew_lower_threshold_pct_rise")?;
    let lower_fall = threshold("slew_lower_threshold_pct_fall")?;
    let upper_rise = threshold("slew_upper_threshold_pct_rise")?;
    let upper_fall = threshold("slew_upper_threshold_pct_fall")?;

    for (edge, lower, upper) in [("rise", lower_rise, upper_rise), ("fall", lower_fall, upper_fall)] {
        if lower.0 >= upper.0 {
            return Err(HeaderError::new(
                &format!("slew_lower_threshold_pct_{edge}"),
                Some(lower.1),
                format!("{} must be below slew_upper_threshold_pct_{edge} ({}, line {})", lower.0, upper.0, upper.1),
            ));
        }
    }

    let (derate, derate_line) = attributes.number("slew_derate_from_library")?;
    if !(derate > 0.0 && derate <= 1.0) {
        return Err(HeaderError::new(
            "slew_derate_from_library",
            Some(derate_line),
            format!("must be above 0 and at most 1, found {derate}"),
        ));
    }

    Ok(KitHeader {
        input_threshold_pct_rise: input_rise.0,
        input_threshold_pct_fall: input_fall.0,
        output_threshold_pct_rise: output_rise.0,
        output_threshold_pct_fall: output_fall.0,
        slew_lower_threshold_pct_rise: lower_rise.0,
        slew_lower_threshold_pct_fall: lower_fall.0,
        slew_upper_threshold_pct_rise: upper_rise.0,
        slew_upper_threshold_pct_fall: upper_fall.0,
        slew_derate_from_library: derate,
        time_unit: attributes.unit("time_unit", TIME)?,
        voltage_unit: attributes.unit("voltage_unit", VOLTAGE)?,
        current_unit: attributes.unit("current_unit", CURRENT)?,
        pulling_resistance_unit: attributes.unit("pulling_resistance_unit", RESISTANCE)?,
        leakage_power_unit: attributes.unit("leakage_power_unit", POWER)?,
        capacitive_load_unit: attributes.capacitance()?,
    })
}

// unit symbols and their SI values
pub(crate) const TIME: &[(&str, f64)] = &[("ps", 1e-12), ("ns", 1e-9), ("us", 1e-6)];
pub(crate) const VOLTAGE: &[(&str, f64)] = &[("mV", 1e-3), ("V", 1.0)];
pub(crate) const CURRENT: &[(&str, f64)] = &[("uA", 1e-6), ("mA", 1e-3), ("A", 1.0)];
pub(crate) const RESISTANCE: &[(&str, f64)] = &[("ohm", 1.0), ("kohm", 1e3), ("Mohm", 1e6)];
pub(crate) const POWER: &[(&str, f64)] = &[("pW", 1e-12), ("nW", 1e-9), ("uW", 1e-6), ("mW", 1e-3), ("W", 1.0)];
pub(crate) const CAPACITANCE: &[(&str, f64)] = &[("ff", 1e-15), ("pf", 1e-12)];

struct Attributes<'a> {
    list: Vec<Statement<'a>>,
}

impl<'a> Attributes<'a> {
    /// Every occurrence must read cleanly and agree with the first one.
    fn single<T>(
        &self,
        name: &str,
        read: impl Fn(&Body<'a>) -> Result<T, String>,
        same: impl Fn(&T, &T) -> bool,
    ) -> Result<(T, usize), HeaderError> {
        let mut found: Option<(T, usize, String)> = None;
        for attribute in self.list.iter().filter(|attribute| attribute.name == name) {
            let value =
                read(&attribute.body).map_err(|message| HeaderError::new(name, Some(attribute.line), message))?;
            match &found {
                None => found = Some((value, attribute.line, written(&attribute.body))),
                Some((first, first_line, first_text)) => {
                    if !same(first, &value) {
                        return Err(HeaderError::new(
                            name,
                            Some(attribute.line),
                            format!(
                                "given again as `{}`, differing from `{}` on line {}",
                                written(&attribute.body),
                                first_text,
                                first_line
                            ),
                        ));
                    }
                }
            }
        }
        found
            .map(|(value, line, _)| (value, line))
            .ok_or_else(|| HeaderError::new(name, None, "missing from the library group".to_string()))
    }

    fn number(&self, name: &str) -> Result<(f64, usize), HeaderError> {
        self.single(name, |body| number(simple(body)?), |a, b| a == b)
    }

    fn unit(&self, name: &str, table: &[(&str, f64)]) -> Result<Unit, HeaderError> {
        let read = |body: &Body| unit(simple(body)?, table);
        Ok(self.single(name, read, same_unit)?.0)
    }

    fn capacitance(&self) -> Result<Unit, HeaderError> {
        let read = |body: &Body| match body {
            Body::Complex(arguments) if arguments.len() == 2 => {
                scaled(number(arguments[0].text)?, arguments[1].text, CAPACITANCE)
            }
            _ => Err("expects the form `capacitive_load_unit (number, \"symbol\");`".to_string()),
        };
        Ok(self.single("capacitive_load_unit", read, same_unit)?.0)
    }
}

fn simple<'a>(body: &Body<'a>) -> Result<&'a str, String> {
    match body {
        Body::Simple(value) => Ok(value.text),
        _ => Err("expects the simple form `name : value ;`".to_string()),
    }
}

fn written(body: &Body) -> String {
    match body {
        Body::Simple(value) => value.text.to_string(),
        Body::Complex(arguments) => arguments.iter().map(|argument| argument.text).collect::<Vec<_>>().join(", "),
        Body::Group(..) => String::new(),
    }
}

pub(crate) fn number(text: &str) -> Result<f64, String> {
    // recognize_float keeps out inf and nan, which str::parse would take
    all_consuming(recognize_float::<_, (&str, ErrorKind)>)(text)
        .ok()
        .and_then(|(_, digits)| digits.parse::<f64>().ok())
        .filter(|value| value.is_finite())
        .ok_or_else(|| format!("expected a number, found `{text}`"))
}

pub(crate) fn scaled(multiplier: f64, symbol: &str, table: &[(&str, f64)]) -> Result<Unit, String> {
    if multiplier <= 0.0 {
        return Err(format!("unit multiplier must be above 0, found {multiplier}"));
    }
    let known: Vec<&str> = table.iter().map(|(known, _)| *known).collect();
    let (_, si) = table
        .iter()
        .find(|(known, _)| known.eq_ignore_ascii_case(symbol))
        .ok_or_else(|| format!("unknown unit `{symbol}`, expected one of {}", known.join(", ")))?;
    Ok(Unit { multiplier, symbol: symbol.to_string(), si: multiplier * si })
}

/// A unit written as a number and a symbol with nothing between them, such as `10ps`.
pub(crate) fn unit(text: &str, table: &[(&str, f64)]) -> Result<Unit, String> {
    let (symbol, multiplier) =
        recognize_float::<_, (&str, ErrorKind)>(text).map_err(|_| format!("`{text}` has no number before the unit"))?;
    if symbol.is_empty() {
        return Err(format!("`{text}` has no unit after the number"));
    }
    scaled(number(multiplier)?, symbol, table)
}

fn same_unit(a: &Unit, b: &Unit) -> bool {
    a.multiplier == b.multiplier && a.symbol.eq_ignore_ascii_case(&b.symbol)
}

// library group

fn syntax(error: SyntaxError) -> HeaderError {
    let attribute = error.within.map_or_else(|| "library".to_string(), |(name, _)| name);
    HeaderError { file: None, attribute, line: Some(error.line), message: error.message }
}

/// The simple and complex attributes of the library group, up to its first cell.
fn library_attributes(text: &str) -> Result<Vec<Statement<'_>>, HeaderError> {
    let mut parser = Parser::new(text);
    let library = parser
        .enter()
        .map_err(syntax)?
        .ok_or_else(|| HeaderError::new("library", Some(1), "no library group in the text".to_string()))?;
    if library.name != "library" || !matches!(library.body, Body::Group(..)) {
        return Err(HeaderError::new("library", Some(library.line), "expected a `library` group".to_string()));
    }

    let mut attributes = Vec::new();
    while !parser.starts("cell").map_err(syntax)? {
        match parser.statement().map_err(syntax)? {
            Some(statement) => {
                if !matches!(statement.body, Body::Group(..)) {
                    attributes.push(statement);
                }
            }
            None => {
                if let Some(after) = parser.statement().map_err(syntax)? {
                    return Err(HeaderError::new(
                        "library",
                        Some(after.line),
                        "text follows the end of the library group".to_string(),
                    ));
                }
                break;
            }
        }
    }
    Ok(attributes)
}

#[cfg(test)]
mod tests {
    use super::*;

    const BASE: &str = r#"library ("mini") {
    /* units */
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        input_threshold_pct_rise : 30.0;
        slew_derate_from_library : 0.5;
        time_unit : "1ps";
    }
    wire_load("Small") {
        capacitance : 1.42e-05;
        fanout_length( 1, 23.2746);
    }
    default_wire_load_mode : top;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0000000000, 1.0000000000");
        values("0.0000000000, 0.0166666670", \
            "0.0000000000, 2.5000000000");
    }
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    cell ("mini_inv") {
        area : 3.75;
        pin ("Y") {
            direction : output;
        }
    }
}
"#;

    const THRESHOLDS: [&str; 8] = [
        "input_threshold_pct_rise",
        "input_threshold_pct_fall",
        "output_threshold_pct_rise",
        "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
    ];

    fn library_level(line: &str, name: &str) -> bool {
        line.strip_prefix("    ")
            .and_then(|rest| rest.strip_prefix(name))
            .is_some_and(|rest| rest.starts_with([' ', ':', '(']))
    }

    /// BASE with the library-level line of `name` replaced by `lines`.
    fn replaced(text: &str, name: &str, lines: &str) -> String {
        let mut found = false;
        let mut out = String::new();
        for line in text.lines() {
            if !found && library_level(line, name) {
                found = true;
                out += lines;
            } else {
                out += line;
            }
            out.push('\n');
        }
        assert!(found, "no library-level `{name}` in the test text");
        out
    }

    fn with(settings: &[(&str, &str)]) -> String {
        settings
            .iter()
            .fold(BASE.to_string(), |text, (name, value)| replaced(&text, name, &format!("    {name} : {value};")))
    }

    fn attribute_line(text: &str, name: &str) -> usize {
        text.lines().position(|line| library_level(line, name)).expect("attribute in text") + 1
    }

    fn line_in(text: &str, needle: &str) -> usize {
        text.lines().position(|line| line.contains(needle)).expect("needle in text") + 1
    }

    fn fails(text: &str) -> HeaderError {
        match parse(text) {
            Ok(header) => panic!("parsed although it must fail: {header:?}"),
            Err(error) => error,
        }
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/header").join(name)
    }

    fn threshold(header: &KitHeader, name: &str) -> f64 {
        match name {
            "input_threshold_pct_rise" => header.input_threshold_pct_rise,
            "input_threshold_pct_fall" => header.input_threshold_pct_fall,
            "output_threshold_pct_rise" => header.output_threshold_pct_rise,
            "output_threshold_pct_fall" => header.output_threshold_pct_fall,
            "slew_lower_threshold_pct_rise" => header.slew_lower_threshold_pct_rise,
            "slew_lower_threshold_pct_fall" => header.slew_lower_threshold_pct_fall,
            "slew_upper_threshold_pct_rise" => header.slew_upper_threshold_pct_rise,
            "slew_upper_threshold_pct_fall" => header.slew_upper_threshold_pct_fall,
            _ => panic!("no threshold named {name}"),
        }
    }

    fn unit(multiplier: f64, symbol: &str, si: f64) -> Unit {
        Unit { multiplier, symbol: symbol.to_string(), si }
    }

    // good headers

    fn fixture(corner: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/fixtures/kit_header/sky130_fd_sc_hd__{corner}.lib"))
    }

    #[test]
    fn kit_header() {
        let header = read(&fixture("tt_025C_1v80")).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(header, crate::common::sky130_header());
    }

    #[test]
    fn kit_headers_read_as_before() {
        let expected = crate::common::sky130_header();
        let corners = [("tt_025C_1v80", 1.8, 25.0), ("ss_100C_1v60", 1.6, 100.0), ("ff_n40C_1v95", 1.95, -40.0)];
        for (corner, voltage, temperature) in corners {
            let path = fixture(corner);
            let header = read(&path).unwrap_or_else(|error| panic!("{error}"));
            assert_eq!(header, expected, "{corner}");
            let found = read_nominal(&path).unwrap_or_else(|error| panic!("{error}"));
            assert_eq!(found, Nominal { voltage, temperature }, "{corner}");
        }
    }

    #[test]
    fn laid_out_header_reads_as_before() {
        let path = case("layout.lib");
        let header = read(&path).unwrap_or_else(|error| panic!("{error}"));
        let expected = KitHeader {
            input_threshold_pct_rise: 40.0,
            input_threshold_pct_fall: 60.0,
            output_threshold_pct_rise: 45.0,
            output_threshold_pct_fall: 55.0,
            slew_lower_threshold_pct_rise: 10.0,
            slew_lower_threshold_pct_fall: 30.0,
            slew_upper_threshold_pct_rise: 90.0,
            slew_upper_threshold_pct_fall: 70.0,
            slew_derate_from_library: 0.5,
            time_unit: unit(100.0, "ps", 1e-10),
            voltage_unit: unit(1.0, "V", 1.0),
            current_unit: unit(1.0, "uA", 1e-6),
            pulling_resistance_unit: unit(1.0, "ohm", 1.0),
            leakage_power_unit: unit(1.0, "uW", 1e-6),
            capacitive_load_unit: unit(1.0, "ff", 1e-15),
        };
        assert_eq!(header, expected);
        assert_eq!(read_nominal(&path).unwrap(), Nominal { voltage: 1.6, temperature: -40.0 });
    }

    #[test]
    fn inline_header() {
        let header = parse(BASE).unwrap();
        assert_eq!(header.input_threshold_pct_rise, 50.0);
        assert_eq!(header.slew_lower_threshold_pct_fall, 20.0);
        assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
        assert_eq!(header.slew_derate_from_library, 1.0);
        assert_eq!(header.time_unit, unit(1.0, "ns", 1e-9));
        assert_eq!(header.capacitive_load_unit, unit(1.0, "pf", 1e-12));
    }

    #[test]
    fn library_without_cells() {
        let end = BASE.find("    cell (").unwrap();
        let text = format!("{}}}\n/* end */\n", &BASE[..end]);
        assert_eq!(parse(&text).unwrap(), parse(BASE).unwrap());

        let error = fails(&format!("{}}}\nlibrary (\"second\") {{\n}}\n", &BASE[..end]));
        assert_eq!(error.attribute, "library");
        assert_eq!(error.line, Some(line_in(BASE, "    cell (") + 1));
    }

    #[test]
    fn unit_symbols_and_multipliers() {
        let cases = [
            ("time_unit", "\"10ps\"", unit(10.0, "ps", 10.0 * 1e-12)),
            ("time_unit", "\"1US\"", unit(1.0, "US", 1e-6)),
            ("voltage_unit", "\"1mV\"", unit(1.0, "mV", 1e-3)),
            ("current_unit", "\"100uA\"", unit(100.0, "uA", 100.0 * 1e-6)),
            ("current_unit", "1A", unit(1.0, "A", 1.0)),
            ("pulling_resistance_unit", "\"1MOhm\"", unit(1.0, "MOhm", 1e6)),
            ("leakage_power_unit", "\"1pW\"", unit(1.0, "pW", 1e-12)),
            ("leakage_power_unit", "\"0.5mw\"", unit(0.5, "mw", 0.5 * 1e-3)),
        ];
        for (name, value, expected) in cases {
            let header = parse(&with(&[(name, value)])).unwrap_or_else(|error| panic!("{error}"));
            let found = match name {
                "time_unit" => &header.time_unit,
                "voltage_unit" => &header.voltage_unit,
                "current_unit" => &header.current_unit,
                "pulling_resistance_unit" => &header.pulling_resistance_unit,
                _ => &header.leakage_power_unit,
            };
            assert_eq!(found, &expected, "{name} : {value}");
        }

        let text = replaced(BASE, "capacitive_load_unit", "    capacitive_load_unit (10, \"fF\");");
        assert_eq!(parse(&text).unwrap().capacitive_load_unit, unit(10.0, "fF", 10.0 * 1e-15));
    }

    // missing and garbled attributes

    #[test]
    fn missing_attribute() {
        for name in [
            "input_threshold_pct_fall",
            "slew_upper_threshold_pct_rise",
            "slew_derate_from_library",
            "time_unit",
            "leakage_power_unit",
            "capacitive_load_unit",
        ] {
            let error = fails(&replaced(BASE, name, ""));
            assert_eq!(error.attribute, name);
            assert_eq!(error.line, None);
            assert!(error.to_string().contains(name), "{error}");
        }
    }

    #[test]
    fn garbled_number() {
        for value in ["fifty", "\"50 %\"", "5O.0", "inf", "nan", "1e999", "\"\""] {
            let text = with(&[("output_threshold_pct_fall", value)]);
            let error = fails(&text);
            assert_eq!(error.attribute, "output_threshold_pct_fall", "{value}");
            assert_eq!(error.line, Some(attribute_line(&text, "output_threshold_pct_fall")), "{value}");
        }

        let text = replaced(BASE, "capacitive_load_unit", "    capacitive_load_unit(one, \"pf\");");
        let error = fails(&text);
        assert_eq!(error.attribute, "capacitive_load_unit");
        assert_eq!(error.line, Some(line_in(&text, "capacitive_load_unit(")));
    }

    #[test]
    fn unknown_unit() {
        let cases = [
            ("time_unit", "\"1xs\""),
            ("time_unit", "\"ns\""),
            ("time_unit", "\"1\""),
            ("time_unit", "\"1 ns\""),
            ("voltage_unit", "\"1kV\""),
            ("current_unit", "\"1nA\""),
            ("pulling_resistance_unit", "\"1mohms\""),
            ("leakage_power_unit", "\"1fW\""),
        ];
        for (name, value) in cases {
            let text = with(&[(name, value)]);
            let error = fails(&text);
            assert_eq!(error.attribute, name, "{value}");
            assert_eq!(error.line, Some(attribute_line(&text, name)), "{value}");
        }

        for arguments in ["1, \"nf\"", "1, pf, 2", "\"pf\"", ""] {
            let text = replaced(BASE, "capacitive_load_unit", &format!("    capacitive_load_unit({arguments});"));
            let error = fails(&text);
            assert_eq!(error.attribute, "capacitive_load_unit", "{arguments}");
            assert_eq!(error.line, Some(line_in(&text, "capacitive_load_unit(")), "{arguments}");
        }
    }

    #[test]
    fn unit_multiplier_limit() {
        for value in ["\"0ns\"", "\"-1ns\""] {
            let error = fails(&with(&[("time_unit", value)]));
            assert_eq!(error.attribute, "time_unit", "{value}");
        }
        let text = replaced(BASE, "capacitive_load_unit", "    capacitive_load_unit(0, \"pf\");");
        assert_eq!(fails(&text).attribute, "capacitive_load_unit");

        let header = parse(&with(&[("time_unit", "\"0.001ns\"")])).unwrap();
        assert_eq!(header.time_unit.multiplier, 0.001);
    }

    #[test]
    fn wrong_attribute_form() {
        let text = replaced(BASE, "time_unit", "    time_unit (1, \"ns\");");
        let error = fails(&text);
        assert_eq!((error.attribute.as_str(), error.line), ("time_unit", Some(line_in(&text, "time_unit ("))));

        let text = replaced(BASE, "capacitive_load_unit", "    capacitive_load_unit : \"1pf\";");
        let error = fails(&text);
        assert_eq!(error.attribute, "capacitive_load_unit");
        assert_eq!(error.line, Some(line_in(&text, "capacitive_load_unit :")));
    }

    #[test]
    fn dotted_names_and_open_complex_attributes() {
        let text = replaced(BASE, "define", "    revision.note : \"first\";\n    define(def_sim_opt,library,string)");
        let text = replaced(&text, "technology", "    technology(\"cmos\") /* no semicolon */");
        assert_eq!(parse(&text).unwrap(), parse(BASE).unwrap());
    }

    #[test]
    fn broken_statements_fail_with_their_line() {
        let cases = [
            ("garbled_statement.lib", "output_threshold_pct_fall", 10, "`:` or `(`"),
            ("missing_semicolon.lib", "time_unit", 3, "`;` after the value in `time_unit` from line 2"),
            ("unclosed_group.lib", "operating_conditions", 17, "not closed"),
        ];
        for (name, attribute, line, message) in cases {
            let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/grammar").join(name);
            let error = read(&path).unwrap_err();
            assert_eq!((error.attribute.as_str(), error.line), (attribute, Some(line)), "{name}");
            assert!(error.message.contains(message), "{error}");
            assert!(error.to_string().starts_with(&format!("{}:{line}: ", path.display())), "{error}");
        }
    }

    #[test]
    fn forms_outside_liberty_fail() {
        for (name, line) in [
            ("delay_model", "    delay_model : \"table_lookup\"; // kit default"),
            ("delay_model", "    delay_model : \"table_lookup\";;"),
        ] {
            let text = replaced(BASE, name, line);
            let error = fails(&text);
            assert_eq!(
                (error.attribute.as_str(), error.line),
                ("library", Some(line_in(&text, "table_lookup"))),
                "{line}"
            );
        }
    }

    // ranges

    #[test]
    fn threshold_limits() {
        for name in THRESHOLDS {
            for value in ["0", "100", "-0.001", "100.001"] {
                let text = with(&[(name, value)]);
                let error = fails(&text);
                assert_eq!(error.attribute, name, "{value}");
                assert_eq!(error.line, Some(attribute_line(&text, name)), "{value}");
            }
        }

        for name in &THRESHOLDS[..4] {
            for value in [0.001, 99.999] {
                let header = parse(&with(&[(name, &value.to_string())])).unwrap();
                assert_eq!(threshold(&header, name), value, "{name}");
            }
        }

        let header = parse(&with(&[
            ("slew_lower_threshold_pct_rise", "0.001"),
            ("slew_lower_threshold_pct_fall", "0.001"),
            ("slew_upper_threshold_pct_rise", "99.999"),
            ("slew_upper_threshold_pct_fall", "99.999"),
        ]))
        .unwrap();
        for name in &THRESHOLDS[4..6] {
            assert_eq!(threshold(&header, name), 0.001, "{name}");
        }
        for name in &THRESHOLDS[6..] {
            assert_eq!(threshold(&header, name), 99.999, "{name}");
        }
    }

    #[test]
    fn slew_threshold_order() {
        for edge in ["rise", "fall"] {
            let lower = format!("slew_lower_threshold_pct_{edge}");
            let upper = format!("slew_upper_threshold_pct_{edge}");
            for (low, high) in [("80", "80"), ("80", "20"), ("80.001", "80")] {
                let text = with(&[(&lower, low), (&upper, high)]);
                let error = fails(&text);
                assert_eq!(error.attribute, lower, "{low} {high}");
                assert_eq!(error.line, Some(attribute_line(&text, &lower)));
                assert!(error.message.contains(&upper), "{error}");
            }

            let header = parse(&with(&[(&lower, "79.999"), (&upper, "80")])).unwrap();
            assert_eq!((threshold(&header, &lower), threshold(&header, &upper)), (79.999, 80.0));
        }
    }

    #[test]
    fn derate_limits() {
        for value in ["0", "-0.1", "1.001", "2"] {
            let text = with(&[("slew_derate_from_library", value)]);
            let error = fails(&text);
            assert_eq!(error.attribute, "slew_derate_from_library", "{value}");
            assert_eq!(error.line, Some(attribute_line(&text, "slew_derate_from_library")));
        }
        for value in [0.001, 0.5, 1.0] {
            let header = parse(&with(&[("slew_derate_from_library", &value.to_string())])).unwrap();
            assert_eq!(header.slew_derate_from_library, value);
        }
    }

    // duplicates and scope

    #[test]
    fn duplicate_attributes() {
        let cases = [
            ("input_threshold_pct_rise", "50", "40"),
            ("input_threshold_pct_rise", "40", "50"),
            ("slew_derate_from_library", "1.0", "0.5"),
            ("slew_derate_from_library", "0.5", "1.0"),
            ("time_unit", "\"1ns\"", "\"1ps\""),
            ("time_unit", "\"1ps\"", "\"1ns\""),
            ("time_unit", "\"1ns\"", "\"10ns\""),
            ("time_unit", "\"10ns\"", "\"1ns\""),
        ];
        for (name, first, second) in cases {
            let lines = format!("    {name} : {first};\n    /* again */\n    {name} : {second};");
            let text = replaced(BASE, name, &lines);
            let error = fails(&text);
            assert_eq!(error.attribute, name, "{first} then {second}");
            assert_eq!(error.line, Some(line_in(&text, "again") + 1), "{first} then {second}");
        }

        for (first, second) in [("1, \"pf\"", "1, \"ff\""), ("1, \"ff\"", "1, \"pf\"")] {
            let lines = format!("    capacitive_load_unit({first});\n    capacitive_load_unit({second});");
            let text = replaced(BASE, "capacitive_load_unit", &lines);
            let error = fails(&text);
            assert_eq!(error.attribute, "capacitive_load_unit");
            assert_eq!(error.line, Some(line_in(&text, "capacitive_load_unit") + 1));
        }

        let lines = "    input_threshold_pct_rise : 50;\n    input_threshold_pct_rise : 50.000;";
        let header = parse(&replaced(BASE, "input_threshold_pct_rise", lines)).unwrap();
        assert_eq!(header.input_threshold_pct_rise, 50.0);
    }

    #[test]
    fn nested_attribute_not_taken() {
        let header = parse(BASE).unwrap();
        assert_eq!(header.slew_derate_from_library, 1.0);
        assert_eq!(header.input_threshold_pct_rise, 50.0);
        assert_eq!(header.time_unit.symbol, "ns");

        for name in ["slew_derate_from_library", "input_threshold_pct_rise", "time_unit"] {
            let text = replaced(BASE, name, "");
            assert!(text.contains(&format!("        {name} :")));
            let error = fails(&text);
            assert_eq!((error.attribute.as_str(), error.line), (name, None));
        }
    }

    #[test]
    fn attributes_after_first_cell_not_taken() {
        let text = replaced(BASE, "slew_derate_from_library", "");
        let text = text.replace("\n}\n", "\n    slew_derate_from_library : 1.0;\n}\n");
        let error = fails(&text);
        assert_eq!(error.attribute, "slew_derate_from_library");
    }

    // nominal conditions

    const NOMINAL: &str = "    nom_voltage : 1.8;\n    nom_temperature : 25;";

    /// BASE with `lines` placed just before its first cell.
    fn with_nominal(lines: &str) -> String {
        BASE.replacen("\n    cell (", &format!("\n{lines}\n    cell ("), 1)
    }

    #[test]
    fn nominal_conditions() {
        assert_eq!(nominal(&with_nominal(NOMINAL)).unwrap(), Nominal { voltage: 1.8, temperature: 25.0 });

        let found = read_nominal(&fixture("ss_100C_1v60")).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!((found.voltage, found.temperature), (1.6, 100.0));
    }

    #[test]
    fn nominal_missing_attribute() {
        for (name, lines) in
            [("nom_voltage", "    nom_temperature : 25;"), ("nom_temperature", "    nom_voltage : 1.8;")]
        {
            let error = nominal(&with_nominal(lines)).unwrap_err();
            assert_eq!((error.attribute.as_str(), error.line), (name, None));
            assert!(error.to_string().contains("missing"), "{error}");
        }

        // operating_conditions holds them here, which is not the library group
        let text = BASE
            .replace("        voltage : 1.8000000000;", "        nom_voltage : 1.8;\n        nom_temperature : 25;");
        assert_eq!(nominal(&text).unwrap_err().attribute, "nom_voltage");

        let path = case("absent.lib");
        let error = read_nominal(&path).unwrap_err();
        assert_eq!(error.file.as_deref(), Some(path.as_path()));
    }

    #[test]
    fn nominal_garbled_value() {
        for (name, other) in [("nom_voltage", "nom_temperature : 25"), ("nom_temperature", "nom_voltage : 1.8")] {
            for value in ["1.8V", "\"1.8 V\"", "typical", "nan", "inf", "\"\""] {
                let text = with_nominal(&format!("    {name} : {value};\n    {other};"));
                let error = nominal(&text).unwrap_err();
                assert_eq!(
                    (error.attribute.as_str(), error.line),
                    (name, Some(attribute_line(&text, name))),
                    "{value}"
                );
            }
            let text = with_nominal(&format!("    {name} (1.8);\n    {other};"));
            assert_eq!(nominal(&text).unwrap_err().attribute, name);
        }
    }

    #[test]
    fn nominal_given_twice() {
        for (name, other, low, high) in [
            ("nom_voltage", "nom_temperature : 25", "1.6", "1.8"),
            ("nom_temperature", "nom_voltage : 1.8", "25", "100"),
        ] {
            for (first, second) in [(low, high), (high, low)] {
                let text = with_nominal(&format!(
                    "    {name} : {first};\n    /* again */\n    {name} : {second};\n    {other};"
                ));
                let error = nominal(&text).unwrap_err();
                assert_eq!(error.attribute, name, "{first} then {second}");
                assert_eq!(error.line, Some(line_in(&text, "again") + 1));
                assert!(error.message.contains("differing"), "{error}");
            }
        }

        let text = with_nominal(&format!("{NOMINAL}\n    nom_voltage : 1.80;\n    nom_temperature : 25.0;"));
        assert_eq!(nominal(&text).unwrap().voltage, 1.8);
    }

    // files

    #[test]
    fn read_stops_at_first_cell() {
        let header = read(&case("junk_after_cell.lib")).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(header.time_unit, unit(1.0, "ns", 1e-9));
        assert_eq!(header.slew_derate_from_library, 1.0);
    }

    #[test]
    fn missing_file() {
        let path = case("absent.lib");
        let error = read(&path).unwrap_err();
        assert_eq!(error.file.as_deref(), Some(path.as_path()));
        assert!(error.to_string().contains("absent.lib"), "{error}");

        let directory = case("");
        let error = read(&directory).unwrap_err();
        assert_eq!(error.file.as_deref(), Some(directory.as_path()));
    }

    #[test]
    fn file_errors_name_file_and_line() {
        let path = case("bad_derate.lib");
        let error = read(&path).unwrap_err();
        assert_eq!(error.file.as_deref(), Some(path.as_path()));
        assert_eq!(error.attribute, "slew_derate_from_library");
        assert_eq!(error.line, Some(19));
        assert!(error.to_string().starts_with(&format!("{}:19: slew_derate_from_library: ", path.display())));

        let path = case("not_utf8.lib");
        let error = read(&path).unwrap_err();
        assert_eq!((error.file.as_deref(), error.line), (Some(path.as_path()), Some(3)));
    }

    // broken text

    #[test]
    fn empty_text() {
        for text in ["", "  \n\t\n", "/* nothing */\n"] {
            let error = fails(text);
            assert_eq!(error.attribute, "library", "{text:?}");
        }
        let error = fails("cell (\"x\") {\n}\n");
        assert_eq!((error.attribute.as_str(), error.line), ("library", Some(1)));
    }

    #[test]
    fn truncated_text() {
        let cuts = [
            ("        fanout_length( 1, 23.2746);", "wire_load"),
            ("        voltage : 1.8000000000;", "operating_conditions"),
            ("            \"0.0000000000, 2.5000000000\");", "normalized_driver_waveform"),
            ("    slew_upper_threshold_pct_rise :  80.00000000;", "library"),
        ];
        for (last, group) in cuts {
            let end = BASE.find(last).unwrap() + last.len();
            let text = &BASE[..end];
            let error = fails(text);
            assert_eq!(error.attribute, group, "cut after {last:?}");
            let opening = match group {
                "library" => 1,
                _ => line_in(BASE, &format!("    {group}")),
            };
            assert_eq!(error.line, Some(opening), "cut after {last:?}");
            assert!(error.message.contains("ends inside"), "{error}");
        }

        let end = BASE.find("\"0.0000000000, 2.5000000000\");").unwrap() + 5;
        let error = fails(&BASE[..end]);
        assert_eq!(error.attribute, "values");

        let end = BASE.find("/* units").unwrap() + 5;
        let error = fails(&BASE[..end]);
        assert_eq!(error.line, Some(2));

        let end = BASE.find("time_unit : \"1ns\"").unwrap() + 11;
        let error = fails(&BASE[..end]);
        assert_eq!((error.attribute.as_str(), error.line), ("time_unit", Some(7)));
    }

    #[test]
    fn syntax_errors() {
        let text = replaced(BASE, "time_unit", "    time_unit : \"1ns\"");
        let error = fails(&text);
        assert_eq!(error.attribute, "time_unit");
        assert_eq!(error.line, Some(line_in(&text, "voltage_unit")));
        assert!(error.message.contains("`;`") && error.message.contains("line 7"), "{error}");

        let text = replaced(BASE, "current_unit", "    current_unit : \"1mA;");
        let error = fails(&text);
        assert_eq!((error.attribute.as_str(), error.line), ("current_unit", Some(line_in(&text, "current_unit"))));

        let text = BASE.replace("        capacitance : 1.42e-05;", "        capacitance 1.42e-05;");
        let error = fails(&text);
        assert_eq!((error.attribute.as_str(), error.line), ("capacitance", Some(line_in(&text, "capacitance"))));

        let text = BASE.replace("    default_wire_load_mode : top;", "    ; default_wire_load_mode : top;");
        let error = fails(&text);
        assert_eq!((error.attribute.as_str(), error.line), ("library", Some(line_in(&text, "default_wire_load_mode"))));
    }
}
