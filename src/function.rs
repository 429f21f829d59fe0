use std::collections::BTreeMap;

use crate::common::Level;

/// A Liberty `function` expression: pins, `!` and the postfix `'` for not, `&`, `*` or a space
/// for and, `|` and `+` for or, `^` for exclusive or, parentheses, and the constants 0 and 1.
#[derive(Debug, Clone, PartialEq)]
pub enum Expression {
    Pin(String),
    Constant(bool),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
}

/// One input of a gate: the levels of the other inputs that let it move the output, and the
/// output's sense.
#[derive(Debug, Clone, PartialEq)]
pub struct Sensitised {
    pub pin: String,
    pub side: Vec<(String, Level)>,
    /// the output falls as the pin rises
    pub inverting: bool,
    /// the output while the side inputs are at their other levels, where one input sets it
    pub forced: Option<bool>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Token {
    Open,
    Close,
    Not,
    Prime,
    And,
    Or,
    Xor,
}

pub fn parse(text: &str) -> Result<Expression, String> {
    let tokens = tokens(text)?;
    let mut parser = Parser { tokens: &tokens, at: 0 };
    let expression = parser.or()?;
    if parser.at != tokens.len() {
        return Err(format!("`{}` has more after its expression", text));
    }
    Ok(expression)
}

#[derive(Debug, Clone, PartialEq)]
enum Item {
    Token(Token),
    Pin(String),
    Constant(bool),
}

fn tokens(text: &str) -> Result<Vec<Item>, String> {
    let mut items = Vec::new();
    let mut chars = text.chars().peekable();
    let mut spaced = false;
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
            spaced = true;
            continue;
        }
        let starts_operand = c == '(' || c == '!' || c.is_ascii_alphanumeric() || c == '_';
        let after_operand =
            matches!(items.last(), Some(Item::Pin(_) | Item::Constant(_) | Item::Token(Token::Close | Token::Prime)));
        // a space between two operands is an and
        if spaced && starts_operand && after_operand {
            items.push(Item::Token(Token::And));
        }
        spaced = false;
        let token = match c {
            '(' => Some(Token::Open),
            ')' => Some(Token::Close),
            '!' => Some(Token::Not),
            '\'' => Some(Token::Prime),
            '&' | '*' => Some(Token::And),
            '|' | '+' => Some(Token::Or),
            '^' => Some(Token::Xor),
            _ => None,
        };
        if let Some(token) = token {
            items.push(Item::Token(token));
            chars.next();
            continue;
        }
        if c.is_ascii_alphanumeric() || c == '_' {
            let mut word = String::new();
            while let Some(&c) = chars.peek().filter(|c| c.is_ascii_alphanumeric() || **c == '_') {
                word.push(c);
                chars.next();
            }
            items.push(match word.as_str() {
                "0" => Item::Constant(false),
                "1" => Item::Constant(true),
                _ if word.starts_with(|c: char| c.is_ascii_digit()) => {
                    return Err(format!("`{}` in `{}` is no pin", word, text))
                }
                _ => Item::Pin(word),
            });
            continue;
        }
        return Err(format!("`{}` holds `{}`, which is no operator of a function", text, c));
    }
    if items.is_empty() {
        return Err("the function is empty".to_string());
    }
    Ok(items)
}

struct Parser<'a> {
    tokens: &'a [Item],
    at: usize,
}

impl Parser<'_> {
    fn next_is(&self, token: Token) -> bool {
        self.tokens.get(self.at) == Some(&Item::Token(token))
    }

    fn or(&mut self) -> Result<Expression, String> {
        let mut left = self.xor()?;
        while self.next_is(Token::Or) {
            self.at += 1;
            left = Expression::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expression, String> {
        let mut left = self.and()?;
        while self.next_is(Token::Xor) {
            self.at += 1;
            left = Expression::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expression, String> {
        let mut left = self.not()?;
        while self.next_is(Token::And) {
            self.at += 1;
            left = Expression::And(Box::new(left), Box::new(self.not()?));
        }
        Ok(left)
    }

    fn not(&mut self) -> Result<Expression, String> {
        if self.next_is(Token::Not) {
            self.at += 1;
            return Ok(Expression::Not(Box::new(self.not()?)));
        }
        let mut operand = self.operand()?;
        while self.next_is(Token::Prime) {
            self.at += 1;
            operand = Expression::Not(Box::new(operand));
        }
        Ok(operand)
    }

    fn operand(&mut self) -> Result<Expression, String> {
        let item = self.tokens.get(self.at).cloned();
        self.at += 1;
        match item {
            Some(Item::Pin(pin)) => Ok(Expression::Pin(pin)),
            Some(Item::Constant(value)) => Ok(Expression::Constant(value)),
            Some(Item::Token(Token::Open)) => {
                let inner = self.or()?;
                if !self.next_is(Token::Close) {
                    return Err("a parenthesis is not closed".to_string());
                }
                self.at += 1;
                Ok(inner)
            }
            Some(Item::Token(token)) => Err(format!("an operand is missing before {:?}", token)),
            None => Err("the function ends where an operand is missing".to_string()),
        }
    }
}

impl Expression {
    /// Pins in the order of their first use.
    pub fn pins(&self) -> Vec<String> {
        let mut pins = Vec::new();
        self.collect(&mut pins);
        pins
    }

    fn collect(&self, pins: &mut Vec<String>) {
        match self {
            Expression::Pin(pin) => {
                if !pins.contains(pin) {
                    pins.push(pin.clone());
                }
            }
            Expression::Constant(_) => {}
            Expression::Not(inner) => inner.collect(pins),
            Expression::And(a, b) | Expression::Or(a, b) | Expression::Xor(a, b) => {
                a.collect(pins);
                b.collect(pins);
            }
        }
    }

    pub fn value(&self, levels: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expression::Pin(pin) => *levels.get(pin).ok_or_else(|| format!("pin {} has no level", pin))?,
            Expression::Constant(value) => *value,
            Expression::Not(inner) => !inner.value(levels)?,
            Expression::And(a, b) => a.value(levels)? & b.value(levels)?,
            Expression::Or(a, b) => a.value(levels)? | b.value(levels)?,
            Expression::Xor(a, b) => a.value(levels)? ^ b.value(levels)?,
        })
    }
}

/// Most inputs of a gate: the bench holds the other input through the enable's source.
pub const MOST_INPUTS: usize = 2;

/// For each input in `order`, the one state of the other inputs under which the output follows
/// it. An input that never moves the output, or that moves it under more than one state, and
/// so would need a `when` per state, is refused.
pub fn sensitise(expression: &Expression, order: &[String]) -> Result<Vec<Sensitised>, String> {
    let used = expression.pins();
    if let Some(pin) = used.iter().find(|pin| !order.contains(pin)) {
        return Err(format!("the function uses {}, which is no input", pin));
    }
    if order.len() > MOST_INPUTS {
        return Err(format!("{} inputs, the benches serve at most {}", order.len(), MOST_INPUTS));
    }
    let mut found = Vec::new();
    for pin in order {
        let others: Vec<&String> = order.iter().filter(|other| *other != pin).collect();
        let mut states = Vec::new();
        for state in 0..(1usize << others.len()) {
            let mut levels: BTreeMap<String, bool> =
                others.iter().enumerate().map(|(bit, other)| ((*other).clone(), state >> bit & 1 == 1)).collect();
            levels.insert(pin.clone(), false);
            let low = expression.value(&levels)?;
            levels.insert(pin.clone(), true);
            let high = expression.value(&levels)?;
            if low != high {
                states.push((state, high));
            }
        }
        let (state, high) = match states.as_slice() {
            [] => return Err(format!("the output never follows input {}", pin)),
            [one] => *one,
            _ => {
                return Err(format!(
                    "input {} moves the output under {} states of the other inputs, which needs a `when` per state",
                    pin,
                    states.len()
                ))
            }
        };
        let side: Vec<(String, Level)> = others
            .iter()
            .enumerate()
            .map(|(bit, other)| ((*other).clone(), if state >> bit & 1 == 1 { Level::High } else { Level::Low }))
            .collect();

        // with one side input at its other level the output is fixed, or it would follow the pin there too
        let forced = match others.as_slice() {
            [other] => {
                let mut levels = BTreeMap::from([((*other).clone(), state & 1 == 0), (pin.clone(), false)]);
                let value = expression.value(&levels)?;
                levels.insert(pin.clone(), true);
                (expression.value(&levels)? == value).then_some(value)
            }
            _ => None,
        };
        found.push(Sensitised { pin: pin.clone(), side, inverting: !high, forced });
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    fn levels(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
    }

    #[test]
    fn every_spelling_of_a_nand_gives_its_table() {
        for text in ["!(A&B)", "(!(A & B))", "!(A*B)", "(A B)'", "!A | !B", "A' + B'"] {
            let expression = parse(text).unwrap_or_else(|error| panic!("{}: {}", text, error));
            assert_eq!(expression.pins(), pins(&["A", "B"]), "{}", text);
            for (a, b) in [(false, false), (false, true), (true, false), (true, true)] {
                assert_eq!(
                    expression.value(&levels(&[("A", a), ("B", b)])).unwrap(),
                    !(a && b),
                    "{} at {} {}",
                    text,
                    a,
                    b
                );
            }
        }
    }

    #[test]
    fn and_binds_before_xor_before_or() {
        let expression = parse("A | B & C ^ D").unwrap();
        // A | ((B & C) ^ D)
        assert!(expression.value(&levels(&[("A", false), ("B", true), ("C", true), ("D", false)])).unwrap());
        assert!(!expression.value(&levels(&[("A", false), ("B", true), ("C", true), ("D", true)])).unwrap());
        assert!(expression.value(&levels(&[("A", true), ("B", true), ("C", true), ("D", true)])).unwrap());
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["", "(A", "A &", "!", "A ) B", "A # B", "2A", "A & & B"] {
            assert!(parse(text).is_err(), "`{}` was taken", text);
        }
        let expression = parse("A & B").unwrap();
        assert!(expression.value(&levels(&[("A", true)])).unwrap_err().contains("pin B has no level"));
    }

    #[test]
    fn nand_and_nor_hold_the_other_input_at_its_non_controlling_level() {
        let nand = sensitise(&parse("!(A&B)").unwrap(), &pins(&["A", "B"])).unwrap();
        assert_eq!(
            nand,
            vec![
                Sensitised {
                    pin: "A".into(),
                    side: vec![("B".into(), Level::High)],
                    inverting: true,
                    forced: Some(true)
                },
                Sensitised {
                    pin: "B".into(),
                    side: vec![("A".into(), Level::High)],
                    inverting: true,
                    forced: Some(true)
                },
            ]
        );
        let nor = sensitise(&parse("!(A|B)").unwrap(), &pins(&["A", "B"])).unwrap();
        assert_eq!(nor[0].side, vec![("B".to_string(), Level::Low)]);
        assert_eq!(nor[1].side, vec![("A".to_string(), Level::Low)]);
        assert_eq!(nor[1].forced, Some(false));
        assert!(nor.iter().all(|input| input.inverting));
    }

    #[test]
    fn an_inverter_has_no_side_and_a_buffer_does_not_invert() {
        let inverter = sensitise(&parse("!A").unwrap(), &pins(&["A"])).unwrap();
        assert_eq!(inverter, vec![Sensitised { pin: "A".into(), side: vec![], inverting: true, forced: None }]);
        assert!(!sensitise(&parse("A").unwrap(), &pins(&["A"])).unwrap()[0].inverting);
        let and = sensitise(&parse("A&B").unwrap(), &pins(&["A", "B"])).unwrap();
        assert_eq!((and[0].inverting, and[0].forced), (false, Some(false)));
    }

    #[test]
    fn inputs_that_need_a_when_or_move_nothing_fail() {
        let error = sensitise(&parse("A^B").unwrap(), &pins(&["A", "B"])).unwrap_err();
        assert!(error.contains("under 2 states"), "{}", error);
        let error = sensitise(&parse("!A").unwrap(), &pins(&["B", "A"])).unwrap_err();
        assert!(error.contains("never follows input B"), "{}", error);
        let error = sensitise(&parse("!(A&C)").unwrap(), &pins(&["A", "B"])).unwrap_err();
        assert!(error.contains("uses C, which is no input"), "{}", error);
        // two inputs are served, three are one past the limit
        let error = sensitise(&parse("!(A&B&C)").unwrap(), &pins(&["A", "B", "C"])).unwrap_err();
        assert!(error.contains("3 inputs"), "{}", error);
    }
}
