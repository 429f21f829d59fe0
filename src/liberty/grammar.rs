use std::fmt;

use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while1};
use nom::character::complete::{anychar, char, line_ending, multispace1, none_of, space0};
use nom::combinator::{map, opt, recognize};
use nom::error::{ErrorKind, ParseError};
use nom::multi::{many0_count, separated_list0};
use nom::sequence::{pair, preceded, terminated, tuple};
use nom::IResult;

#[derive(Debug, Clone, PartialEq)]
pub struct Statement<'a> {
    pub name: &'a str,
    pub line: usize,
    pub body: Body<'a>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Body<'a> {
    /// `name : value ;`
    Simple(Value<'a>),
    /// `name (values) ;`
    Complex(Vec<Value<'a>>),
    /// `name (values) { statements }`
    Group(Vec<Value<'a>>, Vec<Statement<'a>>),
}

/// A bare value, or a quoted one without its quotes and with its escapes left as written.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Value<'a> {
    pub text: &'a str,
    pub line: usize,
}

impl Value<'_> {
    /// The line of a part of the text, which a quoted value continued with `\` spreads over several lines.
    pub fn line_of(&self, part: &str) -> usize {
        let start = self.text.as_ptr() as usize;
        match (part.as_ptr() as usize).checked_sub(start) {
            Some(offset) if offset <= self.text.len() => self.line + newlines(&self.text.as_bytes()[..offset]),
            _ => self.line,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct SyntaxError {
    pub line: usize,
    /// innermost statement around the fault, and its first line
    pub within: Option<(String, usize)>,
    pub message: String,
}

impl fmt::Display for SyntaxError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "line {}: {}", self.line, self.message)
    }
}

impl std::error::Error for SyntaxError {}

/// Every statement of the text, each group with its whole body.
pub fn parse(text: &str) -> Result<Vec<Statement<'_>>, SyntaxError> {
    let mut parser = Parser::new(text);
    let mut statements = Vec::new();
    while let Some(statement) = parser.statement()? {
        statements.push(statement);
    }
    Ok(statements)
}

/// Reads statements one at a time, so that a reader can stop before the end of the text.
pub struct Parser<'a> {
    text: &'a str,
    rest: &'a str,
    /// byte offset and line of the last position asked for
    counted: (usize, usize),
    open: Vec<(&'a str, usize)>,
}

enum Item<'a> {
    Statement(Statement<'a>),
    Open(Statement<'a>),
    Close,
    End,
}

impl<'a> Parser<'a> {
    pub fn new(text: &'a str) -> Parser<'a> {
        Parser { text, rest: text, counted: (0, 1), open: Vec::new() }
    }

    /// The next statement of the group being read, a group with its whole body.
    /// None once that group closes, or at the end of the text outside every group.
    pub fn statement(&mut self) -> Result<Option<Statement<'a>>, SyntaxError> {
        match self.item()? {
            Item::Close | Item::End => Ok(None),
            Item::Statement(statement) => Ok(Some(statement)),
            Item::Open(mut statement) => {
                let mut inner = Vec::new();
                while let Some(item) = self.statement()? {
                    inner.push(item);
                }
                if let Body::Group(_, body) = &mut statement.body {
                    *body = inner;
                }
                Ok(Some(statement))
            }
        }
    }

    /// Like `statement`, except that a group comes with an empty body and is entered,
    /// so that the calls after it give its statements.
    pub fn enter(&mut self) -> Result<Option<Statement<'a>>, SyntaxError> {
        Ok(match self.item()? {
            Item::Close | Item::End => None,
            Item::Statement(statement) | Item::Open(statement) => Some(statement),
        })
    }

    /// Whether the next statement begins `name (`, as a group or a complex attribute does.
    /// Only blanks are read.
    pub fn starts(&mut self, name: &str) -> Result<bool, SyntaxError> {
        let start = self.blank()?;
        Ok(match identifier(start) {
            Ok((after, found)) if found == name => {
                matches!(blank(after), Ok((rest, _)) if rest.starts_with('('))
            }
            _ => false,
        })
    }

    fn item(&mut self) -> Result<Item<'a>, SyntaxError> {
        let start = self.blank()?;
        if start.is_empty() {
            return match self.open.last() {
                Some(&(name, line)) => Err(SyntaxError {
                    line,
                    within: Some((name.to_string(), line)),
                    message: format!("group `{name}` is not closed (the text ends inside it)"),
                }),
                None => Ok(Item::End),
            };
        }

        if let Some(after) = start.strip_prefix('}') {
            if self.open.pop().is_none() {
                return Err(SyntaxError {
                    line: self.line(start),
                    within: None,
                    message: "`}` closes no group".to_string(),
                });
            }
            self.rest = after;
            return Ok(Item::Close);
        }

        let Ok((after, name)) = identifier(start) else {
            let group = self.open.last().copied();
            return Err(self.failed(nom::Err::Failure(Fault::expected(start, "an attribute, a group or `}`")), group));
        };
        let line = self.line(start);
        let (rest, form) = form(after).map_err(|error| self.failed(error, Some((name, line))))?;
        self.rest = rest;

        let values = |parser: &mut Self, texts: Vec<&'a str>| {
            texts.into_iter().map(|text| parser.value(text)).collect::<Vec<_>>()
        };
        Ok(match form {
            Form::Simple(text) => Item::Statement(Statement { name, line, body: Body::Simple(self.value(text)) }),
            Form::Complex(texts) => Item::Statement(Statement { name, line, body: Body::Complex(values(self, texts)) }),
            Form::Group(texts) => {
                let body = Body::Group(values(self, texts), Vec::new());
                self.open.push((name, line));
                Item::Open(Statement { name, line, body })
            }
        })
    }

    fn blank(&mut self) -> Result<&'a str, SyntaxError> {
        match blank(self.rest) {
            Ok((rest, _)) => {
                self.rest = rest;
                Ok(rest)
            }
            Err(error) => {
                let group = self.open.last().copied();
                Err(self.failed(error, group))
            }
        }
    }

    fn value(&mut self, text: &'a str) -> Value<'a> {
        Value { text, line: self.line(text) }
    }

    /// Line of a position in the text. Positions are mostly asked for in order,
    /// so counting goes on from the last one.
    fn line(&mut self, at: &str) -> usize {
        let offset = (at.as_ptr() as usize - self.text.as_ptr() as usize).min(self.text.len());
        let (mut from, mut line) = self.counted;
        if offset < from {
            (from, line) = (0, 1);
        }
        line += newlines(&self.text.as_bytes()[from..offset]);
        self.counted = (offset, line);
        line
    }

    fn failed(&mut self, error: nom::Err<Fault<'a>>, within: Option<(&'a str, usize)>) -> SyntaxError {
        let fault = match error {
            nom::Err::Error(fault) | nom::Err::Failure(fault) => fault,
            nom::Err::Incomplete(_) => Fault::expected(&self.text[self.text.len()..], "more text"),
        };
        let owned = within.map(|(name, line)| (name.to_string(), line));

        if fault.at.is_empty() {
            if let Some((name, line)) = within {
                return SyntaxError { line, within: owned, message: format!("text ends inside `{name}`") };
            }
        }

        let line = self.line(fault.at);
        let mut message = fault.message.unwrap_or_else(|| "unreadable text".to_string());
        if let Some((name, start)) = within {
            if line != start {
                message += &format!(" in `{name}` from line {start}");
            }
        }
        SyntaxError { line, within: owned, message }
    }
}

fn newlines(bytes: &[u8]) -> usize {
    bytes.iter().filter(|&&byte| byte == b'\n').count()
}

// tokens

#[derive(Debug)]
struct Fault<'a> {
    at: &'a str,
    message: Option<String>,
}

impl<'a> Fault<'a> {
    fn expected(at: &'a str, what: &str) -> Fault<'a> {
        Fault { at, message: Some(format!("expected {what}")) }
    }
}

impl<'a> ParseError<&'a str> for Fault<'a> {
    fn from_error_kind(input: &'a str, _kind: ErrorKind) -> Self {
        Fault { at: input, message: None }
    }

    fn append(_input: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, O> = IResult<&'a str, O, Fault<'a>>;

fn failure<'a>(at: &'a str, message: &str) -> nom::Err<Fault<'a>> {
    nom::Err::Failure(Fault { at, message: Some(message.to_string()) })
}

/// Turns a miss of `parser` into a failure that names what was expected.
fn expect<'a, O>(
    what: &'static str,
    mut parser: impl FnMut(&'a str) -> Parsed<'a, O>,
) -> impl FnMut(&'a str) -> Parsed<'a, O> {
    move |input| {
        parser(input).map_err(|error| match error {
            nom::Err::Error(fault) => nom::Err::Failure(Fault {
                message: Some(fault.message.unwrap_or_else(|| format!("expected {what}"))),
                ..fault
            }),
            other => other,
        })
    }
}

enum Form<'a> {
    Simple(&'a str),
    Complex(Vec<&'a str>),
    Group(Vec<&'a str>),
}

/// What follows a statement's name: `: value ;`, `(values) ;` or `(values) {`.
fn form(input: &str) -> Parsed<'_, Form<'_>> {
    let (rest, _) = blank(input)?;
    if let Ok((rest, _)) = char::<_, Fault>(':')(rest) {
        let (rest, text) = preceded(blank, expect("a value", value))(rest)?;
        let (rest, _) = preceded(blank, expect("`;` after the value", char(';')))(rest)?;
        return Ok((rest, Form::Simple(text)));
    }

    let (rest, texts) = expect("`:` or `(` after the name", arguments)(rest)?;
    let (rest, _) = blank(rest)?;
    if let Ok((rest, _)) = char::<_, Fault>('{')(rest) {
        return Ok((rest, Form::Group(texts)));
    }
    // a complex attribute may leave out its semicolon, which the Liberty reference parser allows
    let (rest, _) = opt(char(';'))(rest)?;
    Ok((rest, Form::Complex(texts)))
}

fn arguments(input: &str) -> Parsed<'_, Vec<&str>> {
    let (rest, _) = char('(')(input)?;
    let list = separated_list0(tuple((blank, char(','), blank)), value);
    let close = preceded(blank, expect("`,` or `)`", char(')')));
    terminated(preceded(blank, list), close)(rest)
}

fn identifier(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.')(input)
}

fn value(input: &str) -> Parsed<'_, &str> {
    alt((quoted, bare))(input)
}

fn quoted(input: &str) -> Parsed<'_, &str> {
    let (rest, _) = char('"')(input)?;
    let character = alt((recognize(none_of("\\\"\r\n")), recognize(pair(char('\\'), anychar))));
    let (after, text) = recognize(many0_count(character))(rest)?;
    match char::<_, Fault>('"')(after) {
        Ok((after, _)) => Ok((after, text)),
        Err(_) if after.is_empty() => Err(nom::Err::Failure(Fault { at: after, message: None })),
        Err(_) => Err(failure(input, "string is not closed on its line")),
    }
}

fn bare(input: &str) -> Parsed<'_, &str> {
    let token = take_while1(|c: char| !matches!(c, ';' | ',' | '"' | '(' | ')' | '{' | '}' | '\\' | '\r' | '\n'));
    map(token, str::trim_end)(input)
}

/// Whitespace, comments and backslash line continuations.
fn blank(input: &str) -> Parsed<'_, ()> {
    let continuation = recognize(tuple((char('\\'), space0, line_ending)));
    map(many0_count(alt((multispace1, comment, continuation))), |_| ())(input)
}

fn comment(input: &str) -> Parsed<'_, &str> {
    let (rest, _) = tag("/*")(input)?;
    match take_until::<_, _, Fault>("*/")(rest) {
        Ok((after, body)) => Ok((&after[2..], body)),
        Err(_) => Err(failure(input, "comment is not closed")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fails(text: &str) -> SyntaxError {
        match parse(text) {
            Ok(statements) => panic!("parsed although it must fail: {statements:?}"),
            Err(error) => error,
        }
    }

    fn texts<'a>(values: &[Value<'a>]) -> Vec<&'a str> {
        values.iter().map(|value| value.text).collect()
    }

    fn within(error: &SyntaxError) -> Option<(&str, usize)> {
        error.within.as_ref().map(|(name, line)| (name.as_str(), *line))
    }

    #[test]
    fn statements_and_their_lines() {
        let text = "library (demo) {\n  area : 1.5;\n  index_1 (\"1, 2\", x);\n  pin (A, \"B\") {\n    direction : input;\n  }\n}\n";
        let statements = parse(text).unwrap();
        assert_eq!(statements.len(), 1);
        let library = &statements[0];
        assert_eq!((library.name, library.line), ("library", 1));
        let Body::Group(names, body) = &library.body else { panic!("library is not a group") };
        assert_eq!(texts(names), ["demo"]);
        assert_eq!(body.len(), 3);

        assert_eq!((body[0].name, body[0].line), ("area", 2));
        assert_eq!(body[0].body, Body::Simple(Value { text: "1.5", line: 2 }));
        let Body::Complex(values) = &body[1].body else { panic!("index_1 is not complex") };
        assert_eq!(texts(values), ["1, 2", "x"]);

        let Body::Group(names, pin) = &body[2].body else { panic!("pin is not a group") };
        assert_eq!((texts(names), body[2].line), (vec!["A", "B"], 4));
        assert_eq!((pin[0].name, pin[0].line), ("direction", 5));
    }

    #[test]
    fn blanks_between_tokens() {
        let text = "/* head */ library /* a */ ( /* b */ demo /* c */ ) /* d */ {\n\tarea /* e */ : /* f */ \"2\" /* g */ ; \\\n  \\\n  size : \\\n 3;\n}\n/* tail */\n";
        let statements = parse(text).unwrap();
        let Body::Group(_, body) = &statements[0].body else { panic!("library is not a group") };
        assert_eq!(body[0].body, Body::Simple(Value { text: "2", line: 2 }));
        assert_eq!((body[1].name, body[1].line), ("size", 4));
        assert_eq!(body[1].body, Body::Simple(Value { text: "3", line: 5 }));
    }

    #[test]
    fn values_bare_and_quoted() {
        let text =
            "g () {\n  a : top level ;\n  b : \"x \\\"y\\\" z\";\n  c : \"\";\n  d : -1.5e-3;\n  e : \"%s[%d]\";\n}\n";
        let statements = parse(text).unwrap();
        let Body::Group(_, body) = &statements[0].body else { panic!("g is not a group") };
        let found: Vec<&str> = body
            .iter()
            .map(|statement| match &statement.body {
                Body::Simple(value) => value.text,
                _ => panic!("{} is not simple", statement.name),
            })
            .collect();
        assert_eq!(found, ["top level", "x \\\"y\\\" z", "", "-1.5e-3", "%s[%d]"]);
    }

    #[test]
    fn continued_string_gives_the_line_of_each_part() {
        let text = "values (\"1, 2\", \\\n        \"3, \\\n         4\");\n";
        let statements = parse(text).unwrap();
        let Body::Complex(values) = &statements[0].body else { panic!("values is not complex") };
        assert_eq!((values[0].line, values[1].line), (1, 2));
        let parts: Vec<&str> = values[1].text.split(',').collect();
        assert_eq!(values[1].line_of(parts[0]), 2);
        assert_eq!(values[1].line_of(parts[1].trim_start()), 2);
        assert_eq!(values[1].line_of(parts[1].trim_matches(|c: char| c.is_whitespace() || c == '\\')), 3);
        assert_eq!(values[1].line_of("elsewhere"), 2);
    }

    #[test]
    fn dotted_names_and_open_complex_attributes() {
        let text = "library (x) {\n  revision.note : 1;\n  technology (cmos)\n  define (a, b, c) ;\n  empty ()\n}\n";
        let statements = parse(text).unwrap();
        let Body::Group(_, body) = &statements[0].body else { panic!("library is not a group") };
        let names: Vec<(&str, usize)> = body.iter().map(|statement| (statement.name, statement.line)).collect();
        assert_eq!(names, [("revision.note", 2), ("technology", 3), ("define", 4), ("empty", 5)]);
        assert_eq!(body[3].body, Body::Complex(Vec::new()));
    }

    #[test]
    fn forms_outside_liberty_fail() {
        let cases = [
            ("g () {\n  a : 1;\n  // note\n}\n", 3),
            ("g () {\n  a : 1;;\n}\n", 2),
            ("g () {\n  h () {\n  };\n}\n", 3),
            ("g () {\n  ;\n}\n", 2),
        ];
        for (text, line) in cases {
            let error = fails(text);
            assert_eq!(error.line, line, "{text:?}");
            assert_eq!(within(&error), Some(("g", 1)), "{text:?}");
        }
    }

    #[test]
    fn garbled_statement() {
        let error = fails("library (x) {\n  area 7.5;\n}\n");
        assert_eq!((error.line, within(&error)), (2, Some(("area", 2))));
        assert_eq!(error.message, "expected `:` or `(` after the name");

        let error = fails("library (x) {\n  area : ;\n}\n");
        assert_eq!((error.line, within(&error)), (2, Some(("area", 2))));
        assert_eq!(error.message, "expected a value");

        let error = fails("library (x) {\n  a-b : 1;\n}\n");
        assert_eq!((error.line, within(&error)), (2, Some(("a", 2))));

        let error = fails("library (x) {\n  index_1 (\"1\"\n    \"2\");\n}\n");
        assert_eq!((error.line, within(&error)), (3, Some(("index_1", 2))));
        assert_eq!(error.message, "expected `,` or `)` in `index_1` from line 2");
    }

    #[test]
    fn missing_semicolon() {
        let error = fails("library (x) {\n  area : 7.5\n  size : 2;\n}\n");
        assert_eq!((error.line, within(&error)), (3, Some(("area", 2))));
        assert_eq!(error.message, "expected `;` after the value in `area` from line 2");

        let error = fails("library (x) {\n  area : 7.5 }\n");
        assert_eq!((error.line, within(&error)), (2, Some(("area", 2))));
    }

    #[test]
    fn unclosed_group() {
        let text = "library (x) {\n  pin (A) {\n    direction : input;\n";
        let error = fails(text);
        assert_eq!((error.line, within(&error)), (2, Some(("pin", 2))));
        assert_eq!(error.message, "group `pin` is not closed (the text ends inside it)");

        let error = fails(&format!("{text}  }}\n"));
        assert_eq!((error.line, within(&error)), (1, Some(("library", 1))));

        let error = fails(&format!("{text}  }}\n}}\n}}\n"));
        assert_eq!((error.line, within(&error)), (6, None));
        assert_eq!(error.message, "`}` closes no group");
    }

    #[test]
    fn text_ends_inside_a_statement() {
        for text in ["g () {\n  a :", "g () {\n  a : 1", "g () {\n  a (1", "g () {\n  a : \"1"] {
            let error = fails(text);
            assert_eq!((error.line, within(&error)), (2, Some(("a", 2))), "{text:?}");
            assert_eq!(error.message, "text ends inside `a`", "{text:?}");
        }
    }

    #[test]
    fn unclosed_string_and_comment() {
        let error = fails("g () {\n  a : \"b;\n  c : d;\n}\n");
        assert_eq!((error.line, within(&error)), (2, Some(("a", 2))));
        assert_eq!(error.message, "string is not closed on its line");

        let error = fails("g () {\n  a : 1;\n  /* note\n}\n");
        assert_eq!((error.line, within(&error)), (3, Some(("g", 1))));
        assert_eq!(error.message, "comment is not closed in `g` from line 1");

        let error = fails("/* note */ /* again\n");
        assert_eq!((error.line, within(&error)), (1, None));
    }

    #[test]
    fn stepwise_reading_stops_where_asked() {
        let text = "library (x) {\n  a : 1;\n  g (y) { b : 2; }\n  cell (z) {\n    this is { not liberty\n";
        let mut parser = Parser::new(text);
        let library = parser.enter().unwrap().unwrap();
        assert_eq!(
            (library.name, library.body),
            ("library", Body::Group(vec![Value { text: "x", line: 1 }], Vec::new()))
        );

        let mut names = Vec::new();
        while !parser.starts("cell").unwrap() {
            let statement = parser.statement().unwrap().unwrap();
            if let Body::Group(_, body) = &statement.body {
                assert_eq!(body.len(), 1);
            }
            names.push(statement.name);
        }
        assert_eq!(names, ["a", "g"]);
        assert!(parser.statement().is_err());
    }

    #[test]
    fn starts_needs_the_name_and_a_parenthesis() {
        for (text, expected) in [
            ("cell (x) {}", true),
            ("  cell(x);", true),
            ("cell /* c */ \\\n (x) {}", true),
            ("cells (x) {}", false),
            ("cell : x;", false),
            ("cel (x) {}", false),
            ("", false),
        ] {
            assert_eq!(Parser::new(text).starts("cell").unwrap(), expected, "{text:?}");
        }
        assert!(Parser::new("/* open").starts("cell").is_err());
    }

    #[test]
    fn group_closes_and_text_ends() {
        let mut parser = Parser::new("a (1) { b : 2; }\n/* end */\n");
        assert_eq!(parser.enter().unwrap().map(|statement| statement.name), Some("a"));
        assert_eq!(parser.statement().unwrap().map(|statement| statement.name), Some("b"));
        assert_eq!(parser.statement().unwrap(), None);
        assert_eq!(parser.statement().unwrap(), None);
        assert_eq!(parse("  \n/* only */\n").unwrap(), Vec::new());
    }
}
