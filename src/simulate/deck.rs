use std::collections::{BTreeMap, BTreeSet};

pub const BENCH: &str = include_str!("../../decks/bench.sp");
pub const COMBINATIONAL: &str = include_str!("../../decks/combinational.sp");
pub const THREE_STATE_ENABLE: &str = include_str!("../../decks/three_state_enable.sp");
pub const THREE_STATE_DISABLE: &str = include_str!("../../decks/three_state_disable.sp");
pub const PIN_CAPACITANCE: &str = include_str!("../../decks/pin_capacitance.sp");
pub const Z_CAPACITANCE: &str = include_str!("../../decks/z_capacitance.sp");
pub const RESISTANCE: &str = include_str!("../../decks/resistance.sp");

/// The deck templates that a run renders, which a key test can replace one at a time.
#[derive(Debug, Clone, Copy)]
pub struct Templates {
    pub bench: &'static str,
    pub combinational: &'static str,
    pub three_state_enable: &'static str,
    pub three_state_disable: &'static str,
    pub pin_capacitance: &'static str,
    pub z_capacitance: &'static str,
    pub resistance: &'static str,
}

pub const SHIPPED: Templates = Templates {
    bench: BENCH,
    combinational: COMBINATIONAL,
    three_state_enable: THREE_STATE_ENABLE,
    three_state_disable: THREE_STATE_DISABLE,
    pin_capacitance: PIN_CAPACITANCE,
    z_capacitance: Z_CAPACITANCE,
    resistance: RESISTANCE,
};

/// Placeholders in a template: `{name}` with name made of lower-case letters, digits and underscores.
pub fn placeholders(template: &str) -> Result<BTreeSet<String>, String> {
    let mut found = BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find('{') {
        let after = &rest[start + 1..];
        let end = after.find('}').ok_or_else(|| format!("unclosed placeholder near: {}", line_of(rest, start)))?;
        let name = &after[..end];
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
            return Err(format!("garbled placeholder {{{}}} in: {}", name, line_of(rest, start)));
        }
        found.insert(name.to_string());
        rest = &after[end + 1..];
    }
    if let Some(stray) = rest.find('}') {
        return Err(format!("stray closing brace in: {}", line_of(rest, stray)));
    }
    Ok(found)
}

fn line_of(text: &str, at: usize) -> &str {
    let start = text[..at].rfind('\n').map_or(0, |n| n + 1);
    let end = text[at..].find('\n').map_or(text.len(), |n| at + n);
    text[start..end].trim()
}

/// Fills every placeholder; a placeholder without a value or a value without a placeholder is an error.
pub fn render(template: &str, values: &BTreeMap<String, String>) -> Result<String, String> {
    let wanted = placeholders(template)?;
    let given: BTreeSet<String> = values.keys().cloned().collect();
    if let Some(missing) = wanted.difference(&given).next() {
        return Err(format!("no value for placeholder {{{}}}", missing));
    }
    if let Some(unused) = given.difference(&wanted).next() {
        return Err(format!("value {} has no placeholder in the template", unused));
    }

    let mut out = String::with_capacity(template.len() * 2);
    let mut rest = template;
    while let Some(start) = rest.find('{') {
        out.push_str(&rest[..start]);
        let after = &rest[start + 1..];
        let end = after.find('}').expect("checked above");
        out.push_str(&values[&after[..end]]);
        rest = &after[end + 1..];
    }
    out.push_str(rest);
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn map(pairs: &[(&str, &str)]) -> BTreeMap<String, String> {
        pairs.iter().map(|(key, value)| (key.to_string(), value.to_string())).collect()
    }

    #[test]
    fn renders_every_placeholder() {
        let text = render("c1 z 0 {load}\n* {cell}\n", &map(&[("load", "1e-15"), ("cell", "inv")])).unwrap();
        assert_eq!(text, "c1 z 0 1e-15\n* inv\n");
    }

    #[test]
    fn missing_unused_and_garbled_fail() {
        assert!(render("{load}", &map(&[])).unwrap_err().contains("no value for placeholder {load}"));
        assert!(render("x", &map(&[("load", "1")])).unwrap_err().contains("no placeholder"));
        assert!(render("{Load}", &map(&[("Load", "1")])).unwrap_err().contains("garbled"));
        assert!(render("{load", &map(&[("load", "1")])).unwrap_err().contains("unclosed"));
        assert!(render("load}", &map(&[])).unwrap_err().contains("stray"));
    }

    #[test]
    fn shipped_templates_hold_no_corner_or_model_line() {
        for template in [BENCH, COMBINATIONAL, THREE_STATE_ENABLE, PIN_CAPACITANCE, Z_CAPACITANCE, RESISTANCE] {
            placeholders(template).unwrap();
            for line in template.lines() {
                let card = line.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
                assert!(![".lib", ".temp", ".option", ".options"].contains(&card.as_str()), "{}", line);
                assert!(!line.contains("sky130_fd_pr"), "{}", line);
            }
        }
    }
}
