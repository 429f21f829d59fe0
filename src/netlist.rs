use std::fs;
use std::path::{Path, PathBuf};

/// One subcircuit as it stands in a SPICE file, continuation lines joined.
#[derive(Debug, Clone, PartialEq)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
}

/// A SPICE file with its continuation lines joined, so that many subcircuits can be taken from one read.
#[derive(Debug, Clone)]
pub struct Netlist {
    pub file: PathBuf,
    lines: Vec<String>,
}

impl Netlist {
    pub fn parse(text: &str, file: &Path) -> Result<Netlist, String> {
        let mut lines: Vec<String> = Vec::new();
        for raw in text.lines() {
            if let Some(rest) = raw.strip_prefix('+') {
                match lines.last_mut() {
                    Some(last) => {
                        last.push(' ');
                        last.push_str(rest.trim());
                    }
                    None => return Err(format!("{}: continuation line before any card", file.display())),
                }
            } else {
                lines.push(raw.trim_end().to_string());
            }
        }
        Ok(Netlist { file: file.to_path_buf(), lines })
    }

    pub fn read(file: &Path) -> Result<Netlist, String> {
        let text = fs::read_to_string(file).map_err(|error| format!("{}: {}", file.display(), error))?;
        Netlist::parse(&text, file)
    }

    pub fn subcircuit(&self, name: &str) -> Result<Subcircuit, String> {
        let file = self.file.display();
        let mut found: Option<Subcircuit> = None;
        let mut body: Vec<String> = Vec::new();
        let mut inside = false;
        for line in &self.lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            let card = words.first().map(|word| word.to_ascii_lowercase());
            match card.as_deref() {
                Some(".subckt") if words.get(1) == Some(&name) => {
                    if found.is_some() {
                        return Err(format!("{}: subcircuit {} is defined twice", file, name));
                    }
                    if inside {
                        return Err(format!("{}: nested .subckt in {}", file, name));
                    }
                    let ports =
                        words[2..].iter().take_while(|word| !word.contains('=')).map(|word| word.to_string()).collect();
                    found = Some(Subcircuit { name: name.to_string(), ports, text: String::new() });
                    inside = true;
                    body.push(line.clone());
                }
                Some(".ends") if inside => {
                    body.push(line.clone());
                    inside = false;
                    if let Some(subcircuit) = found.as_mut() {
                        subcircuit.text = body.join("\n") + "\n";
                    }
                }
                _ if inside => body.push(line.clone()),
                _ => {}
            }
        }

        if inside {
            return Err(format!("{}: subcircuit {} has no .ends", file, name));
        }
        found.ok_or_else(|| format!("{}: no subcircuit named {}", file, name))
    }
}

pub fn subcircuit(text: &str, name: &str, file: &Path) -> Result<Subcircuit, String> {
    Netlist::parse(text, file)?.subcircuit(name)
}

pub fn read_subcircuit(file: &Path, name: &str) -> Result<Subcircuit, String> {
    Netlist::read(file)?.subcircuit(name)
}

/// Cell area in square micrometres from the SIZE statement of a LEF macro.
pub fn lef_area(text: &str, name: &str, file: &Path) -> Result<f64, String> {
    let mut inside = false;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", macro_name] if *macro_name == name => inside = true,
            ["END", end_name] if inside && *end_name == name => break,
            ["SIZE", width, "BY", height, ";"] if inside => {
                let parse = |word: &str| {
                    word.parse::<f64>().ok().filter(|value| value.is_finite() && *value > 0.0).ok_or_else(|| {
                        format!("{}:{}: garbled SIZE of {}: {}", file.display(), number + 1, name, line.trim())
                    })
                };
                return Ok(parse(width)? * parse(height)?);
            }
            ["SIZE", ..] if inside => {
                return Err(format!("{}:{}: garbled SIZE of {}: {}", file.display(), number + 1, name, line.trim()));
            }
            _ => {}
        }
    }
    if inside {
        Err(format!("{}: macro {} has no SIZE", file.display(), name))
    } else {
        Err(format!("{}: no macro named {}", file.display(), name))
    }
}

pub fn read_lef_area(file: &Path, name: &str) -> Result<f64, String> {
    let text = fs::read_to_string(file).map_err(|error| format!("{}: {}", file.display(), error))?;
    lef_area(&text, name, file)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SPICE: &str =
        "* cells\n.subckt other A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n\
.subckt drv A TE_B VGND VNB\n+ VPB VPWR Z\nX0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u\n+ l=150000u\n.ends\n";

    #[test]
    fn subcircuit_with_continuations() {
        let found = subcircuit(SPICE, "drv", Path::new("cells.spice")).unwrap();
        assert_eq!(found.ports, ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]);
        assert!(found.text.contains("w=650000u l=150000u"));
        assert!(!found.text.contains("other"));
    }

    #[test]
    fn missing_or_unterminated_subcircuit_fails() {
        assert!(subcircuit(SPICE, "nothere", Path::new("cells.spice"))
            .unwrap_err()
            .contains("no subcircuit named nothere"));
        let cut = ".subckt drv A Z\nX0 Z A 0 0 n\n";
        assert!(subcircuit(cut, "drv", Path::new("cut.spice")).unwrap_err().contains("no .ends"));
        let twice = ".subckt drv A Z\n.ends\n.subckt drv A Z\n.ends\n";
        assert!(subcircuit(twice, "drv", Path::new("twice.spice")).unwrap_err().contains("twice"));
    }

    #[test]
    fn one_read_serves_every_subcircuit() {
        let netlist = Netlist::parse(SPICE, Path::new("cells.spice")).unwrap();
        assert_eq!(netlist.subcircuit("other").unwrap().ports, ["A", "Y", "VGND", "VPWR"]);
        assert_eq!(netlist.subcircuit("drv").unwrap(), subcircuit(SPICE, "drv", Path::new("cells.spice")).unwrap());
        assert!(netlist.subcircuit("nothere").unwrap_err().contains("cells.spice: no subcircuit named nothere"));
    }

    #[test]
    fn garbled_or_unreadable_netlist_fails_on_reading() {
        let error = Netlist::parse("+ A Z\n.subckt drv A Z\n.ends\n", Path::new("cut.spice")).unwrap_err();
        assert!(error.contains("cut.spice: continuation line before any card"), "{}", error);
        let error = Netlist::read(Path::new("tests/cases/preflight/latin1.spice")).unwrap_err();
        assert!(error.contains("latin1.spice") && error.contains("UTF-8"), "{}", error);
        assert!(Netlist::read(Path::new("tests/cases/preflight/absent.spice")).is_err());
    }

    #[test]
    fn lef_errors() {
        let lef = "MACRO a\n  SIZE 1.0 BY x ;\nEND a\nMACRO b\n  CLASS CORE ;\nEND b\n";
        assert!(lef_area(lef, "a", Path::new("t.lef")).unwrap_err().contains("garbled SIZE"));
        assert!(lef_area(lef, "b", Path::new("t.lef")).unwrap_err().contains("has no SIZE"));
        assert!(lef_area(lef, "c", Path::new("t.lef")).unwrap_err().contains("no macro named c"));
        assert!(read_lef_area(Path::new("tests/cases/absent.lef"), "a").is_err());
    }
}
