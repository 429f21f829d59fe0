use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

use crate::simulate::models;

/// Version of the rules below. It enters the model field of every point key, because a point
/// simulated through the include is only as good as the rules that made it.
pub const VERSION: u32 = 1;

/// One card of the library as ngspice joins it: the first line and its `+` continuations.
#[derive(Debug, Clone)]
struct Card {
    /// the lines as written, comment lines between them left out
    text: String,
    /// the joined card with end-of-line comments cut, for reading
    joined: String,
}

/// A definition at the top level of the library, or any other card, in library order.
#[derive(Debug)]
enum Part {
    Subcircuit { name: String, text: String, tokens: BTreeSet<String> },
    Model { name: String, text: String, tokens: BTreeSet<String> },
    Parameters { names: Vec<String>, text: String, tokens: BTreeSet<String> },
    Other { text: String, tokens: BTreeSet<String> },
}

/// The section of the model library flattened into one file that defines only what the given
/// netlists reach: every subcircuit, model and parameter whose name a netlist or a kept card
/// names, and every other card (options and the like) as it stands.
pub fn generate(top: &Path, section: &str, netlists: &[&str]) -> Result<String, String> {
    let mut parts = Vec::new();
    let real = fs::canonicalize(top)
        .map_err(|error| format!("{}: cannot read the model library: {}", top.display(), error))?;
    let mut stack = Vec::new();
    read_file(&real, &real, true, Some(section), &mut parts, &mut stack)?;

    let wanted: BTreeSet<String> = netlists.iter().flat_map(|text| tokens(&strip_comments(text))).collect();
    let kept = reach(&parts, wanted);

    let mut text = format!(
        "* section {} of {}, reduced to the devices of the netlists by zone-drift model include {}\n",
        section,
        top.display(),
        VERSION
    );
    for (part, keep) in parts.iter().zip(&kept) {
        if *keep {
            text.push_str(match part {
                Part::Subcircuit { text, .. }
                | Part::Model { text, .. }
                | Part::Parameters { text, .. }
                | Part::Other { text, .. } => text,
            });
        }
    }
    Ok(text)
}

/// Which parts to keep: a definition whose name is wanted, and whatever its own text names, to
/// the end. A model named NAME.N is a bin of NAME.
fn reach(parts: &[Part], mut wanted: BTreeSet<String>) -> Vec<bool> {
    let mut kept = vec![false; parts.len()];
    loop {
        let mut grown = false;
        for (index, part) in parts.iter().enumerate() {
            if kept[index] {
                continue;
            }
            let (hit, tokens) = match part {
                Part::Subcircuit { name, tokens, .. } => (wanted.contains(name), tokens),
                Part::Model { name, tokens, .. } => (wanted.contains(name) || wanted.contains(bin_base(name)), tokens),
                Part::Parameters { names, tokens, .. } => (names.iter().any(|name| wanted.contains(name)), tokens),
                Part::Other { tokens, .. } => (true, tokens),
            };
            if hit {
                kept[index] = true;
                grown = true;
                wanted.extend(tokens.iter().cloned());
            }
        }
        if !grown {
            return kept;
        }
    }
}

fn bin_base(name: &str) -> &str {
    match name.rsplit_once('.') {
        Some((base, bin)) if !bin.is_empty() && bin.bytes().all(|byte| byte.is_ascii_digit()) => base,
        _ => name,
    }
}

/// Lower-case words of a card: names, parameters and numbers, split at anything else.
fn tokens(text: &str) -> BTreeSet<String> {
    text.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == '.'))
        .filter(|word| !word.is_empty())
        .flat_map(|word| {
            let word = word.to_ascii_lowercase();
            let base = bin_base(&word).to_string();
            [word, base]
        })
        .collect()
}

fn strip_comments(text: &str) -> String {
    text.lines()
        .map(str::trim_start)
        .filter(|line| !line.starts_with('*'))
        .map(models::strip_comment)
        .collect::<Vec<_>>()
        .join("\n")
}

fn keyword(card: &Card) -> String {
    card.joined.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
}

fn words(card: &Card) -> Vec<String> {
    card.joined.split_whitespace().map(str::to_ascii_lowercase).collect()
}

/// Cards of a file in order, each with its first line number.
fn cards(text: &str) -> Vec<(usize, Card)> {
    let mut found: Vec<(usize, Card)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim_start();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let cut = models::strip_comment(line);
        if let Some(rest) = cut.strip_prefix('+') {
            if let Some((_, card)) = found.last_mut() {
                card.text.push_str(raw);
                card.text.push('\n');
                card.joined.push(' ');
                card.joined.push_str(rest);
                continue;
            }
        }
        found.push((index + 1, Card { text: format!("{}\n", raw), joined: cut.to_string() }));
    }
    found
}

/// Reads one file, or one section of it, into `parts`. `stack` holds the files being read, so
/// that a file that reaches itself fails rather than looping.
fn read_file(
    path: &Path,
    real: &Path,
    by_library: bool,
    section: Option<&str>,
    parts: &mut Vec<Part>,
    stack: &mut Vec<(PathBuf, Option<String>)>,
) -> Result<(), String> {
    let visit = (real.to_path_buf(), section.map(str::to_ascii_lowercase));
    if stack.contains(&visit) {
        return Err(format!("{}: reaches itself through its includes", path.display()));
    }
    stack.push(visit);
    let text = fs::read_to_string(path).map_err(|error| format!("{}: cannot read: {}", path.display(), error))?;

    // names in a .lib file resolve from its real folder, in an included file from where it was named
    let folder = if by_library { real.parent() } else { path.parent() }.unwrap_or(Path::new("/")).to_path_buf();
    let at = |line: usize| format!("{}:{}", path.display(), line);

    let mut inside = section.is_none();
    let mut found_section = false;
    let mut block: Option<(String, usize, String, String)> = None;
    for (line, card) in cards(&text) {
        let keyword = keyword(&card);
        let words = words(&card);

        // only the asked section of a .lib file
        if let Some(wanted) = section {
            if keyword == ".lib" && words.len() == 2 {
                if !inside && words[1].eq_ignore_ascii_case(wanted) {
                    inside = true;
                    found_section = true;
                }
                continue;
            }
            if keyword == ".endl" {
                inside = false;
                continue;
            }
            if !inside {
                continue;
            }
        } else if keyword == ".lib" && words.len() == 2 || keyword == ".endl" {
            return Err(format!("{}: section card in a file that is not read by section", at(line)));
        }

        // a subcircuit is kept or left whole, nested ones with it
        if let Some((name, depth, text, joined)) = block.as_mut() {
            text.push_str(&card.text);
            joined.push('\n');
            joined.push_str(&card.joined);
            if keyword == ".subckt" {
                *depth += 1;
            } else if keyword.starts_with(".ends") {
                *depth -= 1;
                if *depth == 0 {
                    let tokens = tokens(joined);
                    parts.push(Part::Subcircuit { name: name.clone(), text: text.clone(), tokens });
                    block = None;
                }
            }
            continue;
        }

        match keyword.as_str() {
            ".subckt" => {
                let name = words.get(1).ok_or_else(|| format!("{}: .subckt without a name", at(line)))?;
                block = Some((name.clone(), 1, card.text.clone(), card.joined.clone()));
            }
            ".model" => {
                let name = words.get(1).ok_or_else(|| format!("{}: .model without a name", at(line)))?;
                parts.push(Part::Model { name: name.clone(), text: card.text.clone(), tokens: tokens(&card.joined) });
            }
            ".param" => {
                let names = parameter_names(&card.joined).map_err(|reason| format!("{}: {}", at(line), reason))?;
                parts.push(Part::Parameters { names, text: card.text.clone(), tokens: tokens(&card.joined) });
            }
            ".end" => {}
            _ if keyword.starts_with(".inc") || keyword == ".lib" => {
                let (name, inner) = match (keyword.starts_with(".inc"), words.len()) {
                    (true, 2) => (unquote(card.joined.split_whitespace().nth(1).unwrap_or("")), None),
                    (false, 3) => {
                        (unquote(card.joined.split_whitespace().nth(1).unwrap_or("")), Some(words[2].clone()))
                    }
                    _ => return Err(format!("{}: cannot read {:?}", at(line), card.joined)),
                };
                let named = folder.join(name);
                let real = fs::canonicalize(&named)
                    .map_err(|error| format!("{}: cannot find {} ({}): {}", at(line), name, named.display(), error))?;
                read_file(&named, &real, inner.is_some(), inner.as_deref(), parts, stack)?;
            }
            _ => parts.push(Part::Other { text: card.text.clone(), tokens: tokens(&card.joined) }),
        }
    }
    if let Some((name, _, _, _)) = block {
        return Err(format!("{}: subcircuit {} has no .ends", path.display(), name));
    }
    if let (Some(wanted), false) = (section, found_section) {
        return Err(format!("{}: no section {}", path.display(), wanted));
    }
    stack.pop();
    Ok(())
}

fn unquote(name: &str) -> &str {
    name.trim_matches(|c| c == '"' || c == '\'')
}

/// Names that a `.param` card defines: the word before each `=` outside braces and quotes.
fn parameter_names(joined: &str) -> Result<Vec<String>, String> {
    let body = joined.split_once(char::is_whitespace).map_or("", |(_, rest)| rest);
    let mut names = Vec::new();
    let mut depth = 0i32;
    let mut quoted = false;
    let mut word = String::new();
    let mut last_word = String::new();
    for c in body.chars() {
        match c {
            '\'' | '"' => quoted = !quoted,
            '{' | '(' if !quoted => depth += 1,
            '}' | ')' if !quoted => depth -= 1,
            '=' if !quoted && depth == 0 => {
                let name = if word.is_empty() { last_word.clone() } else { word.clone() };
                if name.is_empty() {
                    return Err(format!("no parameter name before = in {:?}", joined));
                }
                names.push(name.to_ascii_lowercase());
                word.clear();
                continue;
            }
            _ => {}
        }
        if !quoted && depth == 0 && (c.is_ascii_alphanumeric() || c == '_') {
            word.push(c);
        } else if !word.is_empty() {
            last_word = std::mem::take(&mut word);
        }
    }
    if names.is_empty() {
        return Err(format!("no parameter in {:?}", joined));
    }
    Ok(names)
}

/// The size bins of every binned model in a generated include, by the subcircuit that holds
/// them (lower case): lmin, lmax, wmin and wmax in metres.
pub fn bins(text: &str) -> Result<BTreeMap<String, Vec<[f64; 4]>>, String> {
    let mut found: BTreeMap<String, Vec<[f64; 4]>> = BTreeMap::new();
    let mut inside: Option<String> = None;
    for (line, card) in cards(text) {
        let words = words(&card);
        match words.first().map(String::as_str) {
            Some(".subckt") => inside = words.get(1).cloned(),
            Some(word) if word.starts_with(".ends") => inside = None,
            Some(".model") => {
                let (Some(subcircuit), Some(name)) = (&inside, words.get(1)) else {
                    continue;
                };
                if bin_base(name) == name.as_str() {
                    continue;
                }
                let value = |key: &str| -> Result<f64, String> {
                    let at = card
                        .joined
                        .to_ascii_lowercase()
                        .split_whitespace()
                        .collect::<Vec<_>>()
                        .join(" ")
                        .replace(" = ", "=")
                        .split(' ')
                        .find_map(|word| word.strip_prefix(&format!("{key}=")).map(str::to_string));
                    at.and_then(|number| number.parse::<f64>().ok())
                        .ok_or_else(|| format!("line {line}: model {name} gives no number for {key}"))
                };
                let bin = [value("lmin")?, value("lmax")?, value("wmin")?, value("wmax")?];
                found.entry(subcircuit.clone()).or_default().push(bin);
            }
            _ => {}
        }
    }
    Ok(found)
}

/// The scale that the include's `.option scale=` sets on instance sizes, 1 where none does.
pub fn scale(text: &str) -> Result<f64, String> {
    let mut found = 1.0;
    for (line, card) in cards(text) {
        let words = words(&card);
        if !matches!(words.first().map(String::as_str), Some(".option" | ".options")) {
            continue;
        }
        for word in words.iter().skip(1) {
            if let Some(value) = word.strip_prefix("scale=") {
                found = crate::netlist::spice_number(value)
                    .ok_or_else(|| format!("line {line}: scale {value} is not a number"))?;
            }
        }
    }
    Ok(found)
}

/// Whether a device of length and width in metres lies in one of the bins, ends included as
/// ngspice takes them (within 1e-15 m).
pub fn in_a_bin(bins: &[[f64; 4]], length: f64, width: f64) -> bool {
    let within = |value: f64, low: f64, high: f64| {
        (value - low).abs() < 1e-15 || (value - high).abs() < 1e-15 || (low < value && value < high)
    };
    bins.iter().any(|[lmin, lmax, wmin, wmax]| within(length, *lmin, *lmax) && within(width, *wmin, *wmax))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/include").join(name)
    }

    fn cards_of(text: &str) -> Vec<String> {
        cards(text).into_iter().map(|(_, card)| card.joined).collect()
    }

    #[test]
    fn the_include_keeps_what_the_netlist_reaches() {
        let text = generate(&case("kit/top.lib"), "a", &["X1 d g s b dev_n w=1 l=0.15\n"]).unwrap();
        let kept = cards_of(&text);
        assert_eq!(
            kept,
            [
                ".param corner_factor=1",
                ".option scale=1.0u",
                ".param dev_n_vth = {0.4*corner_factor}",
                ".subckt DEV_N d g s b w=1 l=1",
                "mn d g s b nmod l={l} w={w}",
                ".model nmod nmos level=1 vto={dev_n_vth}",
                ".ends DEV_N",
            ]
        );
        assert!(text.starts_with("* section a of "), "{text}");
    }

    #[test]
    fn subcircuits_bins_and_parameters_are_followed_to_the_end() {
        let text = generate(&case("kit/top.lib"), "b", &["X1 d g s b DEV_P w=1 l=0.15\n"]).unwrap();
        let kept = cards_of(&text);
        for wanted in [
            ".param corner_factor=2",
            ".param  dev_p_vth = {-0.4*corner_factor} helper_r = 'base_r*2'",
            ".param base_r = 10",
            ".model pmod.1 pmos level=1 vto={dev_p_vth}",
            ".model pmod.2 pmos level=1 vto={dev_p_vth}",
        ] {
            assert!(kept.iter().any(|card| card == wanted), "{wanted} not in {kept:?}");
        }
        assert!(kept.iter().any(|card| card.starts_with(".subckt dev_p")));
        assert!(kept.iter().any(|card| card.starts_with(".subckt helper")));
        for dropped in ["dev_unused", "lonely", "DEV_N", "dev_n_vth", "corner_factor=1", "tail_only", "unused_top"] {
            assert!(!text.contains(dropped), "{dropped} in\n{text}");
        }

        // the continued card keeps its lines, the comment between them left out
        assert!(text.contains(".param\n+ dev_p_vth = {-0.4*corner_factor} helper_r = 'base_r*2'\n"), "{text}");
    }

    #[test]
    fn a_library_card_reads_only_its_section() {
        let text = generate(&case("kit/top.lib"), "a", &["X1 d g s b dev_n\nm2 d g s b spare\n"]).unwrap();
        assert!(text.contains(".model spare nmos level=1"), "{text}");
        assert!(!text.contains("tail_only") && !text.contains("other_only"), "{text}");
    }

    #[test]
    fn names_match_whatever_their_case() {
        let lower = generate(&case("kit/top.lib"), "a", &["x1 d g s b dev_n\n"]).unwrap();
        let upper = generate(&case("kit/top.lib"), "a", &["X1 D G S B DEV_N\n"]).unwrap();
        assert_eq!(lower, upper);
        assert!(lower.contains(".subckt DEV_N"));
    }

    #[test]
    fn bins_belong_to_their_base_name_only() {
        assert_eq!(bin_base("pmod.12"), "pmod");
        assert_eq!(bin_base("pmod.x"), "pmod.x");
        assert_eq!(bin_base("pmod."), "pmod.");
        assert_eq!(bin_base("pmod"), "pmod");
    }

    #[test]
    fn parameter_names_skip_expressions() {
        assert_eq!(parameter_names(".param a = 1 b={c=2} d='e=3'").unwrap(), ["a", "b", "d"]);
        assert_eq!(parameter_names(".param f(x)=1").unwrap(), ["f"]);
        assert!(parameter_names(".param").is_err());
        assert!(parameter_names(".param = 1").is_err());
    }

    #[test]
    fn a_library_that_cannot_be_read_fails() {
        let netlist = ["X1 d s open\n"];
        for (file, section, reason) in [
            ("kit/top.lib", "zz", "no section zz"),
            ("bad/no_ends.lib", "a", "subcircuit open has no .ends"),
            ("bad/cycle.lib", "a", "reaches itself"),
            ("bad/nested_section.lib", "a", "section card in a file that is not read by section"),
            ("bad/missing.lib", "a", "cannot find absent.spice"),
            ("nokit/top.lib", "a", "cannot read the model library"),
        ] {
            let error = generate(&case(file), section, &netlist).unwrap_err();
            assert!(error.contains(reason), "{file}: {error}");
        }
    }

    #[test]
    fn bins_and_scale_of_an_include() {
        let text = generate(&case("kit/top.lib"), "a", &["X1 d g s b dev_binned w=0.5 l=0.15\n"]).unwrap();
        let found = bins(&text).unwrap();
        assert_eq!(found["dev_binned"], vec![[1.5e-7, 1.8e-7, 4.2e-7, 1e-6], [1.8e-7, 5e-7, 4.2e-7, 1e-6]]);
        assert!(!found.contains_key("dev_n"));
        assert_eq!(scale(&text).unwrap(), 1e-6);
        assert_eq!(scale("* none\n").unwrap(), 1.0);
        assert!(scale(".option scale=abc\n").unwrap_err().contains("not a number"));
        let garbled = ".subckt d a\n.model m.1 nmos lmin=1 lmax=x wmin=1 wmax=2\n.ends\n";
        assert!(bins(garbled).unwrap_err().contains("model m.1 gives no number for lmax"));
    }

    #[test]
    fn a_device_lies_in_a_bin_with_its_ends_and_not_past_them() {
        let two = [[1.5e-7, 1.8e-7, 4.2e-7, 1e-6], [1.8e-7, 5e-7, 4.2e-7, 1e-6]];
        assert!(in_a_bin(&two, 1.5e-7, 4.2e-7));
        assert!(in_a_bin(&two, 1.8e-7, 1e-6));
        assert!(in_a_bin(&two, 3e-7, 6.5e-7));
        assert!(!in_a_bin(&two, 1.4999e-7, 6.5e-7));
        assert!(!in_a_bin(&two, 5.0001e-7, 6.5e-7));
        assert!(!in_a_bin(&two, 3e-7, 4.1999e-7));
        assert!(!in_a_bin(&two, 3e-7, 1.0001e-6));
        assert!(!in_a_bin(&[], 3e-7, 6.5e-7));
    }
}
