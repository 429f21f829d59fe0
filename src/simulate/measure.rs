use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use nom::{
    branch::alt,
    bytes::complete::{tag, tag_no_case, take_till1},
    character::complete::{alpha1, char, digit1, space0, space1},
    combinator::{all_consuming, map, map_res, rest, value},
    multi::many0,
    number::complete::recognize_float,
    sequence::{pair, preceded, separated_pair, tuple},
    IResult,
};

/// what the runner asked of one point
#[derive(Debug, Clone, PartialEq)]
pub struct Expected {
    pub point: usize,
    pub echo: Vec<(String, String)>,
    pub measures: Vec<String>,
    pub readback: Vec<(String, f64)>,
}

/// checked results of one point, measures and read-backs by name
#[derive(Debug, Clone, PartialEq)]
pub struct Record {
    pub point: usize,
    pub values: BTreeMap<String, f64>,
    /// measures that ngspice could not take, with its message, where the caller accepts them
    pub failed: Vec<(String, String)>,
}

/// everything printed between zd_point and zd_end
#[derive(Debug, Clone, PartialEq)]
pub struct Block {
    pub point: usize,
    pub echo: Vec<(String, String)>,
    pub values: BTreeMap<String, f64>,
    /// measure name and the message ngspice gave for it
    pub failed: Vec<(String, String)>,
    pub errors: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum MeasureError {
    Empty { deck: PathBuf },
    Truncated { deck: PathBuf, reason: String },
    Garbled { deck: PathBuf, line: usize, text: String, reason: String },
    Ngspice { deck: PathBuf, point: usize, text: String },
    Stray { deck: PathBuf, line: usize, text: String },
    Failed { deck: PathBuf, point: usize, name: String, message: String },
    Conflict { deck: PathBuf, point: usize, name: String, first: f64, second: f64, line: usize },
    Echo { deck: PathBuf, point: usize, key: String, wanted: String, got: String },
    Readback { deck: PathBuf, point: usize, name: String, wanted: f64, got: f64 },
    Order { deck: PathBuf, index: usize, wanted: usize, got: usize },
    Surplus { deck: PathBuf, printed: usize, requested: usize },
    Timing { deck: PathBuf, reason: String },
}

impl MeasureError {
    pub fn deck(&self) -> &Path {
        match self {
            MeasureError::Empty { deck }
            | MeasureError::Truncated { deck, .. }
            | MeasureError::Garbled { deck, .. }
            | MeasureError::Ngspice { deck, .. }
            | MeasureError::Stray { deck, .. }
            | MeasureError::Failed { deck, .. }
            | MeasureError::Conflict { deck, .. }
            | MeasureError::Echo { deck, .. }
            | MeasureError::Readback { deck, .. }
            | MeasureError::Order { deck, .. }
            | MeasureError::Surplus { deck, .. }
            | MeasureError::Timing { deck, .. } => deck,
        }
    }
}

impl fmt::Display for MeasureError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: ", self.deck().display())?;
        match self {
            MeasureError::Empty { .. } => write!(f, "ngspice printed nothing"),
            MeasureError::Truncated { reason, .. } => write!(f, "output truncated, {reason}"),
            MeasureError::Garbled { line, text, reason, .. } => write!(f, "line {line}: {reason}: {text:?}"),
            MeasureError::Ngspice { point, text, .. } => {
                write!(f, "point {point}: ngspice reported {text:?}")
            }
            MeasureError::Stray { line, text, .. } => {
                write!(f, "line {line}: ngspice reported {text:?} outside any point")
            }
            MeasureError::Failed { point, name, message, .. } => write!(f, "point {point}: {name} failed: {message}"),
            MeasureError::Conflict { point, name, first, second, line, .. } => {
                write!(f, "point {point}: {name} printed as {first:e} and again as {second:e} at line {line}")
            }
            MeasureError::Echo { point, key, wanted, got, .. } => {
                write!(f, "point {point}: echo differs at key {key}, wanted {wanted}, got {got}")
            }
            MeasureError::Readback { point, name, wanted, got, .. } => write!(
                f,
                "point {point}: read-back {name} is {got:e}, wanted {wanted:e} within a relative {READBACK_TOLERANCE:e}"
            ),
            MeasureError::Order { index, wanted, got, .. } => {
                write!(f, "block {index} is point {got}, wanted point {wanted}")
            }
            MeasureError::Surplus { printed, requested, .. } => {
                write!(f, "{printed} points printed, {requested} requested")
            }
            MeasureError::Timing { reason, .. } => write!(f, "timing output: {reason}"),
        }
    }
}

impl std::error::Error for MeasureError {}

// ngspice prints read-backs with %e, 7 significant digits
const READBACK_TOLERANCE: f64 = 1e-5;

// besides lines starting with Error, these void a run
const COMPLAINTS: [&str; 7] = [
    "Timestep too small",
    "simulation(s) aborted",
    "doAnalyses:",
    "no such command",
    "Unable to open",
    "Undefined parameter",
    "Fatal",
];

#[derive(Debug, Clone, PartialEq)]
enum Marker<'a> {
    Point(usize, Vec<(&'a str, &'a str)>),
    End(usize),
    Done,
}

#[derive(Debug, Clone, PartialEq)]
enum Line<'a> {
    Marker(Marker<'a>),
    Result(&'a str, Option<f64>),
    MeasureFailed(&'a str),
    Complaint,
    Print(&'a str, Option<f64>),
    Other,
}

// line grammar

fn word(input: &str) -> IResult<&str, &str> {
    take_till1(|c: char| c.is_whitespace())(input)
}

fn key(input: &str) -> IResult<&str, &str> {
    take_till1(|c: char| c.is_whitespace() || c == '=')(input)
}

fn index(input: &str) -> IResult<&str, usize> {
    map_res(digit1, str::parse::<usize>)(input)
}

fn marker(input: &str) -> IResult<&str, Marker<'_>> {
    let pairs = many0(preceded(space1, separated_pair(key, char('='), key)));
    all_consuming(alt((
        map(tuple((tag("zd_point"), space1, index, pairs)), |(_, _, point, pairs)| Marker::Point(point, pairs)),
        map(preceded(pair(tag("zd_end"), space1), index), Marker::End),
        value(Marker::Done, tag("zd_done")),
    )))(input)
}

struct Printed<'a> {
    name: &'a str,
    value: &'a str,
    extra: Vec<(&'a str, &'a str)>,
}

// `zd_delay =  7.3e-11 targ=  1.9e-10 trig=  1.2e-10`, the value token left unchecked
fn result(input: &str) -> IResult<&str, Printed<'_>> {
    map(
        all_consuming(tuple((
            key,
            space0,
            char('='),
            space0,
            word,
            many0(preceded(space1, separated_pair(alpha1, pair(char('='), space0), word))),
        ))),
        |(name, _, _, _, value, extra)| Printed { name, value, extra },
    )(input)
}

// ` .meas tran zd_delay trig ... failed!`, or the same from the meas command
fn measure_failed(input: &str) -> IResult<&str, &str> {
    map(
        tuple((
            alt((tag_no_case(".measure"), tag_no_case(".meas"), tag_no_case("measure"), tag_no_case("meas"))),
            space1,
            word,
            space1,
            word,
            rest,
        )),
        |(_, _, _, _, name, _)| name,
    )(input)
}

fn print(input: &str) -> IResult<&str, (&str, &str)> {
    all_consuming(separated_pair(key, tuple((space1, char('='), space1)), word))(input)
}

// finite numbers only
fn number(token: &str) -> Option<f64> {
    let (_, digits) = all_consuming(recognize_float::<&str, nom::error::Error<&str>>)(token).ok()?;
    digits.parse::<f64>().ok().filter(|number| number.is_finite())
}

fn complaint(text: &str) -> bool {
    let starts_with_error = text.get(..5).is_some_and(|head| head.eq_ignore_ascii_case("error"));
    starts_with_error || COMPLAINTS.iter().any(|phrase| text.contains(phrase))
}

fn classify(text: &str) -> Result<Line<'_>, &'static str> {
    let first = text.split_whitespace().next().unwrap_or("");
    if matches!(first, "zd_point" | "zd_end" | "zd_done") {
        return match marker(text) {
            Ok((_, marker)) => Ok(Line::Marker(marker)),
            Err(_) => Err("marker not of the form zd_point N key=value ..., zd_end N or zd_done"),
        };
    }

    if text.starts_with("zd_") {
        let (_, Printed { name, value, extra }) =
            result(text).map_err(|_| "measure result not of the form name = value")?;
        if extra.iter().any(|(_, token)| number(token).is_none()) {
            return Err("measure result with a garbled side value");
        }
        if value == "failed" {
            return Ok(Line::Result(name, None));
        }
        return match number(value) {
            Some(number) => Ok(Line::Result(name, Some(number))),
            None => Err("measure result is not a finite number"),
        };
    }

    if text.ends_with("failed!") {
        if let Ok((_, name)) = measure_failed(text) {
            return Ok(Line::MeasureFailed(name));
        }
    }

    if complaint(text) {
        return Ok(Line::Complaint);
    }

    if let Ok((_, (name, token))) = print(text) {
        return Ok(Line::Print(name, number(token)));
    }

    Ok(Line::Other)
}

// point tracking

struct Open {
    block: Block,
    line: usize,
    pending: Vec<String>,
}

impl Open {
    // error lines become a measure's message only when its failure line follows them
    fn settle(&mut self) {
        self.block.errors.append(&mut self.pending);
    }

    fn store(&mut self, name: &str, number: f64, line: usize, deck: &Path) -> Result<(), MeasureError> {
        match self.block.values.get(name) {
            Some(&first) if first != number => Err(MeasureError::Conflict {
                deck: deck.to_path_buf(),
                point: self.block.point,
                name: name.to_string(),
                first,
                second: number,
                line,
            }),
            _ => {
                self.block.values.insert(name.to_string(), number);
                Ok(())
            }
        }
    }
}

enum State {
    Before,
    Open(Open),
    Between,
    Done,
}

/// ngspice's elapsed seconds, printed by `rusage totalcputime` once the deck is loaded and
/// again after the last point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timing {
    pub loaded: f64,
    pub total: f64,
}

impl Timing {
    /// The part of a job's CPU time that went before the first point.
    pub fn load_share(&self) -> f64 {
        self.loaded / self.total
    }
}

// ngspice 45 prints wall seconds under the first label for rusage totalcputime, and a build
// that counts CPU time prints the second
const TIMING_LABELS: [(&str, &str); 2] = [("Total elapsed time (seconds) =", ""), ("Total CPU time:", "seconds.")];

fn timing_value(text: &str) -> Option<Option<f64>> {
    TIMING_LABELS.iter().find_map(|(head, tail)| {
        let rest = text.strip_prefix(head)?;
        let number = rest.trim().strip_suffix(tail).unwrap_or(rest).trim();
        Some(number.parse::<f64>().ok().filter(|value| value.is_finite() && *value >= 0.0))
    })
}

/// The two timing lines of a job's output: one before the first point, one after the last and
/// before zd_done.
pub fn timing(output: &str, deck: &Path) -> Result<Timing, MeasureError> {
    let failed = |reason: String| MeasureError::Timing { deck: deck.to_path_buf(), reason };
    let mut points = 0;
    let mut open = false;
    let mut done = false;
    let mut found = Vec::new();
    for (number, raw) in output.lines().enumerate() {
        let text = raw.trim();
        if text.starts_with("zd_point ") {
            points += 1;
            open = true;
        } else if text.starts_with("zd_end ") {
            open = false;
        } else if text == "zd_done" {
            done = true;
        } else if let Some(value) = timing_value(text) {
            let line = number + 1;
            let value = value.ok_or_else(|| failed(format!("line {line}: {text:?} is not a number of seconds")))?;
            if done || open {
                return Err(failed(format!(
                    "line {line}: timing {}",
                    if done { "after zd_done" } else { "inside a point" }
                )));
            }
            found.push((line, points, value));
        }
    }

    let before: Vec<f64> = found.iter().filter(|(_, seen, _)| *seen == 0).map(|(_, _, value)| *value).collect();
    let after: Vec<f64> =
        found.iter().filter(|(_, seen, _)| *seen == points && points > 0).map(|(_, _, value)| *value).collect();
    if let Some((line, _, _)) = found.iter().find(|(_, seen, _)| *seen > 0 && *seen < points) {
        return Err(failed(format!("line {line}: timing between points")));
    }
    match (before.as_slice(), after.as_slice()) {
        ([_], [total]) if *total <= 0.0 => Err(failed("no time elapsed by the end".to_string())),
        ([loaded], [total]) if total >= loaded => Ok(Timing { loaded: *loaded, total: *total }),
        ([loaded], [total]) => Err(failed(format!("{total} s at the end is below {loaded} s after loading"))),
        _ => Err(failed(format!(
            "{} line(s) before the first point and {} after the last, one of each wanted",
            before.len(),
            after.len()
        ))),
    }
}

/// splits ngspice's output, stdout and stderr merged in one pipe, into one block per point
pub fn parse(output: &str, deck: &Path) -> Result<Vec<Block>, MeasureError> {
    if output.trim().is_empty() {
        return Err(MeasureError::Empty { deck: deck.to_path_buf() });
    }

    let garbled = |line: usize, text: &str, reason: &str| MeasureError::Garbled {
        deck: deck.to_path_buf(),
        line,
        text: text.to_string(),
        reason: reason.to_string(),
    };
    let stray =
        |line: usize, text: &str| MeasureError::Stray { deck: deck.to_path_buf(), line, text: text.to_string() };

    let mut blocks = Vec::new();
    let mut state = State::Before;

    for (number, raw) in output.split('\n').enumerate() {
        let line = number + 1;

        // progress reports overwrite themselves with carriage returns
        for segment in raw.split('\r') {
            let text = segment.trim();
            if text.is_empty() {
                continue;
            }
            let kind = classify(text).map_err(|reason| garbled(line, text, reason))?;

            match kind {
                Line::Marker(Marker::Point(point, pairs)) => match state {
                    State::Open(open) => {
                        return Err(MeasureError::Truncated {
                            deck: deck.to_path_buf(),
                            reason: format!(
                                "zd_point {} at line {} has no zd_end before line {line}",
                                open.block.point, open.line
                            ),
                        })
                    }
                    State::Done => return Err(garbled(line, text, "zd_point after zd_done")),
                    State::Before | State::Between => {
                        if point != blocks.len() {
                            let reason = format!("point out of order, wanted zd_point {}", blocks.len());
                            return Err(garbled(line, text, &reason));
                        }
                        let echo = pairs.into_iter().map(|(key, value)| (key.to_string(), value.to_string())).collect();
                        state = State::Open(Open {
                            block: Block {
                                point,
                                echo,
                                values: BTreeMap::new(),
                                failed: Vec::new(),
                                errors: Vec::new(),
                            },
                            line,
                            pending: Vec::new(),
                        });
                    }
                },

                Line::Marker(Marker::End(point)) => match state {
                    State::Open(mut open) if open.block.point == point => {
                        open.settle();
                        blocks.push(open.block);
                        state = State::Between;
                    }
                    State::Open(open) => {
                        let reason = format!("zd_end for the open zd_point {}", open.block.point);
                        return Err(garbled(line, text, &reason));
                    }
                    _ => return Err(garbled(line, text, "zd_end without an open zd_point")),
                },

                Line::Marker(Marker::Done) => match state {
                    State::Open(open) => {
                        return Err(MeasureError::Truncated {
                            deck: deck.to_path_buf(),
                            reason: format!(
                                "zd_point {} at line {} has no zd_end before zd_done",
                                open.block.point, open.line
                            ),
                        })
                    }
                    State::Done => return Err(garbled(line, text, "second zd_done")),
                    State::Before | State::Between => state = State::Done,
                },

                Line::Result(name, result) => {
                    let State::Open(open) = &mut state else {
                        return Err(garbled(line, text, "measure result outside any point"));
                    };
                    open.settle();
                    match result {
                        Some(number) => open.store(name, number, line, deck)?,
                        None => open.block.failed.push((name.to_string(), text.to_string())),
                    }
                }

                Line::MeasureFailed(name) => {
                    let State::Open(open) = &mut state else {
                        return Err(stray(line, text));
                    };
                    let message = if open.pending.is_empty() {
                        text.to_string()
                    } else {
                        open.pending.drain(..).collect::<Vec<_>>().join(" ")
                    };
                    open.block.failed.push((name.to_string(), message));
                }

                Line::Complaint => {
                    let State::Open(open) = &mut state else {
                        return Err(stray(line, text));
                    };
                    open.pending.push(text.to_string());
                }

                Line::Print(name, number) => {
                    if let State::Open(open) = &mut state {
                        open.settle();
                        let Some(number) = number else {
                            return Err(garbled(line, text, "printed value is not a finite number"));
                        };
                        open.store(name, number, line, deck)?;
                    }
                }

                Line::Other => {
                    if let State::Open(open) = &mut state {
                        open.settle();
                    }
                }
            }
        }
    }

    match state {
        State::Done => Ok(blocks),
        State::Open(open) => Err(MeasureError::Truncated {
            deck: deck.to_path_buf(),
            reason: format!("zd_point {} at line {} has no zd_end", open.block.point, open.line),
        }),
        State::Before | State::Between => {
            Err(MeasureError::Truncated { deck: deck.to_path_buf(), reason: "no zd_done".to_string() })
        }
    }
}

fn pair_text(pair: Option<&(String, String)>) -> String {
    match pair {
        Some((key, value)) => format!("{key}={value}"),
        None => "nothing".to_string(),
    }
}

fn check_echo(block: &Block, wanted: &Expected, deck: &Path) -> Result<(), MeasureError> {
    let length = block.echo.len().max(wanted.echo.len());
    for position in 0..length {
        let want = wanted.echo.get(position);
        let got = block.echo.get(position);
        if want != got {
            let key = want.or(got).map(|(key, _)| key.clone()).unwrap_or_default();
            return Err(MeasureError::Echo {
                deck: deck.to_path_buf(),
                point: block.point,
                key,
                wanted: pair_text(want),
                got: pair_text(got),
            });
        }
    }
    Ok(())
}

/// Checks every point against what was asked. With `lenient`, a measure that ngspice could not
/// take is recorded with its point instead of failing the job; every other fault still fails.
pub fn check(blocks: &[Block], expected: &[Expected], deck: &Path, lenient: bool) -> Result<Vec<Record>, MeasureError> {
    if blocks.len() < expected.len() {
        return Err(MeasureError::Truncated {
            deck: deck.to_path_buf(),
            reason: format!("{} points printed, {} requested", blocks.len(), expected.len()),
        });
    }
    if blocks.len() > expected.len() {
        return Err(MeasureError::Surplus {
            deck: deck.to_path_buf(),
            printed: blocks.len(),
            requested: expected.len(),
        });
    }

    let mut records = Vec::with_capacity(blocks.len());
    for (index, (block, wanted)) in blocks.iter().zip(expected).enumerate() {
        if block.point != wanted.point {
            return Err(MeasureError::Order {
                deck: deck.to_path_buf(),
                index,
                wanted: wanted.point,
                got: block.point,
            });
        }

        check_echo(block, wanted, deck)?;

        if let Some(text) = block.errors.first() {
            return Err(MeasureError::Ngspice { deck: deck.to_path_buf(), point: block.point, text: text.clone() });
        }

        if let Some((name, message)) = block.failed.first() {
            if !lenient {
                return Err(MeasureError::Failed {
                    deck: deck.to_path_buf(),
                    point: block.point,
                    name: name.clone(),
                    message: message.clone(),
                });
            }
        }

        let missing = |name: &str| MeasureError::Failed {
            deck: deck.to_path_buf(),
            point: block.point,
            name: name.to_string(),
            message: "not printed".to_string(),
        };

        let mut values = BTreeMap::new();
        for name in &wanted.measures {
            if block.failed.iter().any(|(failed, _)| failed == name) {
                continue;
            }
            let number = *block.values.get(name).ok_or_else(|| missing(name))?;
            values.insert(name.clone(), number);
        }

        for (name, want) in &wanted.readback {
            let got = *block.values.get(name).ok_or_else(|| missing(name))?;
            let within = (got - want).abs() <= READBACK_TOLERANCE * want.abs();
            if !within {
                return Err(MeasureError::Readback {
                    deck: deck.to_path_buf(),
                    point: block.point,
                    name: name.clone(),
                    wanted: *want,
                    got,
                });
            }
            values.insert(name.clone(), got);
        }

        records.push(Record { point: block.point, values, failed: block.failed.clone() });
    }
    Ok(records)
}

pub fn read(output: &str, expected: &[Expected], deck: &Path, lenient: bool) -> Result<Vec<Record>, MeasureError> {
    let blocks = parse(output, deck)?;
    check(&blocks, expected, deck, lenient)
}

/// Reads the block of one point, from its zd_point line to its zd_end line, with the checks of `read`.
pub fn read_one(block: &str, expected: &Expected, deck: &Path, lenient: bool) -> Result<Record, MeasureError> {
    let start = format!("zd_point {} ", expected.point);
    let end = format!("zd_end {}", expected.point);
    let garbled = |reason: &str| MeasureError::Truncated {
        deck: deck.to_path_buf(),
        reason: format!("point {}: {}", expected.point, reason),
    };
    let body = block.strip_prefix(start.as_str()).ok_or_else(|| garbled("block does not start at its zd_point"))?;
    let body = body.trim_end().strip_suffix(end.as_str()).ok_or_else(|| garbled("block does not end at its zd_end"))?;
    let renumbered = format!("zd_point 0 {}zd_end 0\nzd_done\n", body);
    let wanted = Expected { point: 0, ..expected.clone() };
    let mut records = read(&renumbered, std::slice::from_ref(&wanted), deck, lenient)?;
    let mut record = records.pop().ok_or_else(|| garbled("no record"))?;
    record.point = expected.point;
    Ok(record)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TWO_POINTS: &str = include_str!("../../tests/cases/measure/two_points.out");
    const LOAD: &str = "@cload[capacitance]";

    fn deck() -> PathBuf {
        PathBuf::from("decks/einvn_4_tt.sp")
    }

    fn pairs(text: &str) -> Vec<(String, String)> {
        text.split_whitespace()
            .map(|pair| {
                let (key, value) = pair.split_once('=').unwrap();
                (key.to_string(), value.to_string())
            })
            .collect()
    }

    fn expected(point: usize, echo: &str, measures: &[&str], load: f64) -> Expected {
        Expected {
            point,
            echo: pairs(echo),
            measures: measures.iter().map(|name| name.to_string()).collect(),
            readback: vec![(LOAD.to_string(), load)],
        }
    }

    const ECHO: &str = "kind=enable edge=rise tr=1.000000e-10 load=5.000000e-15";

    // one point of the given body, then zd_done
    fn single(body: &str) -> String {
        format!("zd_point 0 {ECHO}\n{body}\nzd_end 0\nzd_done\n")
    }

    fn single_expected() -> Vec<Expected> {
        vec![expected(0, ECHO, &["zd_delay", "zd_slew"], 5e-15)]
    }

    const GOOD_BODY: &str = "\
zd_delay            =  7.332125e-11 targ=  1.899879e-10 trig=  1.166667e-10
zd_slew             =  7.151649e-11 targ=  2.319022e-10 trig=  1.603857e-10
@cload[capacitance] = 5.000000e-15";

    fn on_deck(error: MeasureError) -> MeasureError {
        assert!(error.to_string().starts_with("decks/einvn_4_tt.sp: "), "{error}");
        error
    }

    fn timed(before: &str, after: &str) -> String {
        format!("Circuit: * bench\n{before}zd_point 0 {ECHO}\n{GOOD_BODY}\nzd_end 0\n{after}zd_done\n")
    }

    #[test]
    fn timing_splits_load_from_the_points() {
        let output = timed("Total elapsed time (seconds) = 0.250 \n", "Total elapsed time (seconds) = 1.000 \n");
        let timing = timing(&output, &deck()).unwrap();
        assert_eq!(timing, Timing { loaded: 0.25, total: 1.0 });
        assert_eq!(timing.load_share(), 0.25);
        let cpu = timed("Total CPU time: 0.100 seconds.\n", "Total CPU time: 0.400 seconds.\n");
        assert_eq!(super::timing(&cpu, &deck()).unwrap(), Timing { loaded: 0.1, total: 0.4 });
    }

    #[test]
    fn timing_equal_at_both_ends_reads_and_just_below_fails() {
        let line = |seconds: &str| format!("Total elapsed time (seconds) = {seconds}\n");
        assert!(timing(&timed(&line("0.500"), &line("0.500")), &deck()).is_ok());
        let error = timing(&timed(&line("0.500"), &line("0.499")), &deck()).unwrap_err();
        assert!(error.to_string().contains("below"), "{error}");
    }

    #[test]
    fn missing_or_garbled_timing_fails() {
        let line = "Total elapsed time (seconds) = 0.125\n";
        for output in [
            timed("", line),
            timed(line, ""),
            timed("", ""),
            timed(&format!("{line}{line}"), line),
            timed(line, "Total elapsed time (seconds) = soon\n"),
            timed(line, "Total elapsed time (seconds) = -1.0\n"),
            timed(line, "Total elapsed time (seconds) = nan\n"),
            timed("Total elapsed time (seconds) = 0.000\n", "Total elapsed time (seconds) = 0.000\n"),
            timed(line, "Total CPU time: 0.5 minutes.\n"),
            format!("{line}zd_point 0 {ECHO}\n{line}zd_end 0\n{line}zd_done\n"),
            format!("{line}zd_point 0 {ECHO}\nzd_end 0\n{line}zd_point 1 {ECHO}\nzd_end 1\n{line}zd_done\n"),
            format!("{line}zd_point 0 {ECHO}\nzd_end 0\nzd_done\n{line}"),
        ] {
            let error = timing(&output, &deck()).unwrap_err();
            assert!(matches!(error, MeasureError::Timing { .. }), "{error}");
            assert!(error.to_string().starts_with("decks/einvn_4_tt.sp: timing output: "), "{error}");
        }
    }

    #[test]
    fn one_block_reads_alike_wherever_it_stood() {
        let block = format!("zd_point 7 {ECHO}\n{GOOD_BODY}\nzd_end 7\n");
        let wanted = expected(7, ECHO, &["zd_delay", "zd_slew"], 5e-15);
        let record = read_one(&block, &wanted, &deck(), false).unwrap();
        let whole = read(&single(GOOD_BODY), &single_expected(), &deck(), false).unwrap();
        assert_eq!(record.point, 7);
        assert_eq!(record.values, whole[0].values);
        assert!(read_one(&block, &expected(6, ECHO, &["zd_delay"], 5e-15), &deck(), false).is_err());
        assert!(read_one(&block.replace("zd_end 7\n", ""), &wanted, &deck(), false).is_err());
        assert!(read_one(&block.replace("5.000000e-15", "6.000000e-15"), &wanted, &deck(), false).is_err());
    }

    fn fails(output: &str) -> MeasureError {
        on_deck(read(output, &single_expected(), &deck(), false).unwrap_err())
    }

    fn real_expected() -> Vec<Expected> {
        let measures = ["zd_delay", "zd_slew", "zd_q"];
        vec![
            expected(0, "kind=enable edge=rise tr=2.000000e-11 load=1.000000e-14", &measures, 1e-14),
            expected(1, "kind=enable edge=rise tr=2.000000e-10 load=5.000000e-14", &measures, 5e-14),
        ]
    }

    // real output

    #[test]
    fn real_output_parses() {
        let blocks = parse(TWO_POINTS, &deck()).unwrap();
        assert_eq!(blocks.len(), 2);

        let first = &blocks[0];
        assert_eq!(first.point, 0);
        assert_eq!(first.echo, pairs("kind=enable edge=rise tr=2.000000e-11 load=1.000000e-14"));
        assert_eq!(first.values["zd_delay"], 7.332125e-11);
        assert_eq!(first.values["zd_slew"], 7.151649e-11);
        assert_eq!(first.values["zd_q"], -4.02806e-14);
        assert_eq!(first.values[LOAD], 1e-14);
        assert_eq!(first.values.len(), 4);
        assert!(first.failed.is_empty());
        assert!(first.errors.is_empty());

        let second = &blocks[1];
        assert_eq!(second.point, 1);
        assert_eq!(second.values["zd_q"], -1.46220e-14);
        assert_eq!(second.values[LOAD], 5e-14);
        assert_eq!(second.values.len(), 2);
        let names: Vec<&str> = second.failed.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(names, ["zd_delay", "zd_slew"]);
        assert_eq!(second.failed[0].1, "Error: measure  zd_delay  trig(TARG) : out of interval");
        assert_eq!(second.failed[1].1, "Error: measure  zd_slew  trig(TRIG) : out of interval");
        assert!(second.errors.is_empty());
    }

    #[test]
    fn real_first_point_checks() {
        let blocks = parse(TWO_POINTS, &deck()).unwrap();
        let records = check(&blocks[..1], &real_expected()[..1], &deck(), false).unwrap();
        assert_eq!(records.len(), 1);
        assert_eq!(records[0].point, 0);
        assert_eq!(records[0].values["zd_delay"], 7.332125e-11);
        assert_eq!(records[0].values["zd_q"], -4.02806e-14);
        assert_eq!(records[0].values[LOAD], 1e-14);
    }

    #[test]
    fn failed_measure_carries_ngspice_message() {
        let error = on_deck(read(TWO_POINTS, &real_expected(), &deck(), false).unwrap_err());
        let MeasureError::Failed { point, name, message, .. } = &error else {
            panic!("{error}");
        };
        assert_eq!((*point, name.as_str()), (1, "zd_delay"));
        assert!(message.contains("trig(TARG) : out of interval"));
        let text = error.to_string();
        assert!(text.contains("decks/einvn_4_tt.sp"), "{text}");
        assert!(text.contains("point 1"), "{text}");
        assert!(text.contains("Error: measure  zd_delay  trig(TARG) : out of interval"), "{text}");
    }

    #[test]
    fn lenient_check_keeps_the_failed_measure_with_its_point() {
        let records = read(TWO_POINTS, &real_expected(), &deck(), true).unwrap();
        assert_eq!(records.len(), 2);
        assert!(records[0].failed.is_empty());
        assert!(!records[1].values.contains_key("zd_delay"));
        let names: Vec<&str> = records[1].failed.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(names, ["zd_delay", "zd_slew"]);
        assert!(records[1].failed[0].1.contains("out of interval"));
    }

    #[test]
    fn lenient_check_still_fails_a_missing_measure() {
        let body =
            GOOD_BODY.replace("zd_slew             =  7.151649e-11 targ=  2.319022e-10 trig=  1.603857e-10\n", "");
        assert!(body != GOOD_BODY);
        let error = on_deck(read(&single(&body), &single_expected(), &deck(), true).unwrap_err());
        assert!(error.to_string().contains("zd_slew"), "{error}");
    }

    #[test]
    fn failed_param_measure() {
        let body = GOOD_BODY.replace(
            "zd_slew             =  7.151649e-11 targ=  2.319022e-10 trig=  1.603857e-10",
            "zd_slew             =   failed",
        );
        let MeasureError::Failed { name, message, .. } = fails(&single(&body)) else { panic!() };
        assert_eq!(name, "zd_slew");
        assert!(message.contains("failed"));
    }

    #[test]
    fn failed_meas_command() {
        let line = "meas tran zd_slew trig v(z) val=0.36 rise=1 targ v(z) val=1.44 rise=1 failed!";
        let body =
            GOOD_BODY.replace("zd_slew             =  7.151649e-11 targ=  2.319022e-10 trig=  1.603857e-10", line);
        let MeasureError::Failed { name, message, .. } = fails(&single(&body)) else { panic!() };
        assert_eq!((name.as_str(), message.as_str()), ("zd_slew", line));
    }

    #[test]
    fn good_point_reads() {
        let records = read(&single(GOOD_BODY), &single_expected(), &deck(), false).unwrap();
        assert_eq!(records.len(), 1);
        assert_eq!(records[0].values.len(), 3);
        assert_eq!(records[0].values["zd_slew"], 7.151649e-11);
    }

    // missing or failed

    #[test]
    fn missing_measure_fails() {
        let body = GOOD_BODY.replace("zd_slew", "zd_other");
        let MeasureError::Failed { point, name, message, .. } = fails(&single(&body)) else { panic!() };
        assert_eq!((point, name.as_str(), message.as_str()), (0, "zd_slew", "not printed"));
    }

    #[test]
    fn missing_readback_fails() {
        let body = GOOD_BODY.replace("@cload[capacitance] = 5.000000e-15", "");
        let MeasureError::Failed { name, message, .. } = fails(&single(&body)) else { panic!() };
        assert_eq!((name.as_str(), message.as_str()), (LOAD, "not printed"));
    }

    #[test]
    fn ngspice_error_line_fails() {
        let line = "doAnalyses: TRAN:  Timestep too small; time = 1.20e-10, timestep = 1.25e-22";
        let body = format!("{line}\ntran simulation(s) aborted\n{GOOD_BODY}");
        let error = fails(&single(&body));
        let MeasureError::Ngspice { point, text, .. } = &error else { panic!("{error}") };
        assert_eq!((*point, text.as_str()), (0, line));
        assert!(error.to_string().contains(line));
    }

    #[test]
    fn lone_error_line_fails() {
        let body = format!("Error: no such vector v(zz)\n{GOOD_BODY}");
        let MeasureError::Ngspice { text, .. } = fails(&single(&body)) else { panic!() };
        assert_eq!(text, "Error: no such vector v(zz)");
    }

    #[test]
    fn error_outside_points_fails() {
        let output = format!("Error: unknown model sky130_fd_pr__nfet_01v8\n{}", single(GOOD_BODY));
        let MeasureError::Stray { line, .. } = fails(&output) else { panic!() };
        assert_eq!(line, 1);
    }

    // garbled

    #[test]
    fn non_finite_values_fail() {
        for value in ["nan", "-nan", "inf", "1.2.3e", "1e999", "7.3e-11x"] {
            let body = GOOD_BODY.replace("7.332125e-11", value);
            let MeasureError::Garbled { line, .. } = fails(&single(&body)) else { panic!("{value}") };
            assert_eq!(line, 2, "{value}");
        }
    }

    #[test]
    fn garbled_readback_fails() {
        let body = GOOD_BODY.replace("5.000000e-15", "nan");
        let MeasureError::Garbled { line, .. } = fails(&single(&body)) else { panic!() };
        assert_eq!(line, 4);
    }

    #[test]
    fn garbled_side_value_fails() {
        let body = GOOD_BODY.replace("targ=  1.899879e-10", "targ=  nan");
        assert!(matches!(fails(&single(&body)), MeasureError::Garbled { line: 2, .. }));
    }

    #[test]
    fn echo_without_key_value_fails() {
        for echo in ["kind=enable edge", "kind=enable =rise", "kind==enable"] {
            let output = format!("zd_point 0 {echo}\n{GOOD_BODY}\nzd_end 0\nzd_done\n");
            assert!(matches!(fails(&output), MeasureError::Garbled { line: 1, .. }), "{echo}");
        }
    }

    #[test]
    fn end_of_another_point_fails() {
        let output = format!("zd_point 0 {ECHO}\n{GOOD_BODY}\nzd_end 1\nzd_done\n");
        assert!(matches!(fails(&output), MeasureError::Garbled { line: 5, .. }));
    }

    #[test]
    fn point_out_of_order_fails() {
        let output = format!("zd_point 1 {ECHO}\n{GOOD_BODY}\nzd_end 1\nzd_done\n");
        assert!(matches!(fails(&output), MeasureError::Garbled { line: 1, .. }));

        let repeated = format!("{}zd_point 0 {ECHO}\nzd_end 0\nzd_done\n", single(GOOD_BODY).replace("zd_done\n", ""));
        assert!(matches!(fails(&repeated), MeasureError::Garbled { line: 6, .. }));
    }

    #[test]
    fn result_outside_points_fails() {
        let output = format!("zd_delay = 1e-10\n{}", single(GOOD_BODY));
        assert!(matches!(fails(&output), MeasureError::Garbled { line: 1, .. }));
    }

    // truncated

    #[test]
    fn missing_done_fails() {
        let output = single(GOOD_BODY).replace("zd_done\n", "");
        assert!(matches!(fails(&output), MeasureError::Truncated { .. }));
    }

    #[test]
    fn point_without_end_fails() {
        let next = format!("zd_point 0 {ECHO}\n{GOOD_BODY}\nzd_point 1 {ECHO}\nzd_end 1\nzd_done\n");
        assert!(matches!(fails(&next), MeasureError::Truncated { .. }));

        let done = format!("zd_point 0 {ECHO}\n{GOOD_BODY}\nzd_done\n");
        assert!(matches!(fails(&done), MeasureError::Truncated { .. }));

        let cut = format!("zd_point 0 {ECHO}\n{GOOD_BODY}\n");
        assert!(matches!(fails(&cut), MeasureError::Truncated { .. }));
    }

    #[test]
    fn fewer_points_than_requested_fails() {
        let mut wanted = single_expected();
        wanted.push(expected(1, ECHO, &["zd_delay"], 5e-15));
        let error = on_deck(read(&single(GOOD_BODY), &wanted, &deck(), false).unwrap_err());
        assert!(matches!(error, MeasureError::Truncated { .. }), "{error}");
    }

    #[test]
    fn more_points_than_requested_fails() {
        let error = on_deck(read(TWO_POINTS, &real_expected()[..1], &deck(), false).unwrap_err());
        assert!(matches!(error, MeasureError::Surplus { printed: 2, requested: 1, .. }), "{error}");
    }

    #[test]
    fn empty_output_fails() {
        for output in ["", "\n \r\n"] {
            assert!(matches!(fails(output), MeasureError::Empty { .. }));
        }
    }

    // echo and read-back

    #[test]
    fn echo_mismatch_fails() {
        let cases = [
            (
                "kind=enable edge=rise tr=1.000000e-10 load=5.000000e-14",
                "load",
                "load=5.000000e-15",
                "load=5.000000e-14",
            ),
            ("kind=enable edge=rise tr=1e-10 load=5.000000e-15", "tr", "tr=1.000000e-10", "tr=1e-10"),
            ("kind=enable tr=1.000000e-10 edge=rise load=5.000000e-15", "edge", "edge=rise", "tr=1.000000e-10"),
            ("kind=enable edge=rise tr=1.000000e-10", "load", "load=5.000000e-15", "nothing"),
        ];
        for (echo, key, wanted, got) in cases {
            let output = format!("zd_point 0 {echo}\n{GOOD_BODY}\nzd_end 0\nzd_done\n");
            let error = fails(&output);
            let MeasureError::Echo { point, key: k, wanted: w, got: g, .. } = &error else { panic!("{error}") };
            assert_eq!((*point, k.as_str(), w.as_str(), g.as_str()), (0, key, wanted, got));
        }
    }

    #[test]
    fn echo_surplus_pair_fails() {
        let output = format!("zd_point 0 {ECHO} corner=tt\n{GOOD_BODY}\nzd_end 0\nzd_done\n");
        let MeasureError::Echo { key, wanted, got, .. } = fails(&output) else { panic!() };
        assert_eq!((key.as_str(), wanted.as_str(), got.as_str()), ("corner", "nothing", "corner=tt"));
    }

    #[test]
    fn readback_tolerance() {
        for (printed, pass) in
            [("1.0000099e-14", true), ("0.9999901e-14", true), ("1.0000101e-14", false), ("0.9999899e-14", false)]
        {
            let body = GOOD_BODY.replace("5.000000e-15", printed);
            let wanted = vec![expected(0, ECHO, &["zd_delay"], 1e-14)];
            let result = read(&single(&body), &wanted, &deck(), false);
            match (pass, result) {
                (true, Ok(records)) => {
                    assert_eq!(records[0].values[LOAD], printed.parse::<f64>().unwrap())
                }
                (false, Err(MeasureError::Readback { name, wanted, .. })) => {
                    assert_eq!((name.as_str(), wanted), (LOAD, 1e-14))
                }
                (_, other) => panic!("{printed}: {other:?}"),
            }
        }
    }

    // duplicates

    #[test]
    fn unequal_duplicate_fails_in_both_orders() {
        let first = "zd_delay = 7.332125e-11";
        let second = "zd_delay = 7.332126e-11";
        for (a, b, want) in
            [(first, second, (7.332125e-11, 7.332126e-11)), (second, first, (7.332126e-11, 7.332125e-11))]
        {
            let body = GOOD_BODY.replace(
                "zd_delay            =  7.332125e-11 targ=  1.899879e-10 trig=  1.166667e-10",
                &format!("{a}\n{b}"),
            );
            let error = fails(&single(&body));
            let MeasureError::Conflict { name, first, second, line, .. } = &error else { panic!("{error}") };
            assert_eq!((name.as_str(), (*first, *second), *line), ("zd_delay", want, 3));
        }
    }

    #[test]
    fn equal_duplicate_reads() {
        let body = format!("{GOOD_BODY}\nzd_delay = 7.332125e-11");
        let records = read(&single(&body), &single_expected(), &deck(), false).unwrap();
        assert_eq!(records[0].values["zd_delay"], 7.332125e-11);
    }

    #[test]
    fn unequal_duplicate_readback_fails() {
        let body = format!("{GOOD_BODY}\n@cload[capacitance] = 5.000001e-15");
        assert!(matches!(fails(&single(&body)), MeasureError::Conflict { .. }));
    }

    #[test]
    fn point_number_mismatch_fails() {
        let blocks = parse(&single(GOOD_BODY), &deck()).unwrap();
        let mut wanted = single_expected();
        wanted[0].point = 3;
        let error = on_deck(check(&blocks, &wanted, &deck(), false).unwrap_err());
        assert!(matches!(error, MeasureError::Order { index: 0, wanted: 3, got: 0, .. }));
    }
}
