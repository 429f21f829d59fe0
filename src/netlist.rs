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

/// Cell area from its devices (um²): a fixed part for rails, wells and pins, and a part per
/// device for its channel and the contacted diffusion beside it, m · W · (L + 0.31 um). The two
/// factors are fitted on the kit's einvp_1 and ebufn_4 LEF sizes (see *Own drivers*, Area).
pub const AREA_FIXED_UM2: f64 = 2.85;
pub const AREA_PER_DEVICE: f64 = 1.79;
pub const DIFFUSION_UM: f64 = 0.31;

/// One transistor of a subcircuit: an X instance of a kit device, in micrometres as the
/// library's `.option scale=1.0u` reads them.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub w: f64,
    pub l: f64,
    pub m: f64,
}

/// The devices of a subcircuit. Every instance must be a kit device (sky130_fd_pr__) with a
/// width and a length, because a cell built of other subcircuits would hide its devices.
pub fn devices(subcircuit: &Subcircuit) -> Result<Vec<Device>, String> {
    let mut found = Vec::new();
    for line in subcircuit.text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else {
            continue;
        };
        if first.starts_with('*') || first.starts_with('.') {
            continue;
        }
        let at = |reason: &str| format!("{}: {}: {}", subcircuit.name, first, reason);
        if !first.starts_with(['X', 'x']) {
            return Err(at("not an instance of a kit device"));
        }
        let model = words.iter().take_while(|word| !word.contains('=')).last().copied().unwrap_or("");
        if !model.to_ascii_lowercase().starts_with("sky130_fd_pr__") {
            return Err(at(&format!("{model} is not a device of the kit")));
        }
        let value = |key: &str| -> Result<Option<f64>, String> {
            let Some(word) = words.iter().find(|word| word.to_ascii_lowercase().starts_with(&format!("{key}="))) else {
                return Ok(None);
            };
            let text = &word[key.len() + 1..];
            spice_number(text).map(Some).ok_or_else(|| at(&format!("{key}={text} is not a number")))
        };
        let w = value("w")?.ok_or_else(|| at("no width"))?;
        let l = value("l")?.ok_or_else(|| at("no length"))?;
        let m = value("m")?.unwrap_or(1.0);
        if !(w > 0.0 && l > 0.0 && m >= 1.0 && m.fract() == 0.0) {
            return Err(at(&format!("w={w}, l={l}, m={m} is not a device")));
        }
        found.push(Device { name: first.to_string(), model: model.to_string(), w, l, m });
    }
    if found.is_empty() {
        return Err(format!("{} has no devices", subcircuit.name));
    }
    Ok(found)
}

/// A number as SPICE reads it, with its scale suffix (f, p, n, u, m, k, meg, g).
pub fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (number, suffix) = lower.split_at(split);
    let scale = match suffix {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" => 1e3,
        "meg" => 1e6,
        "g" => 1e9,
        _ => return None,
    };
    number.parse::<f64>().ok().filter(|value| value.is_finite()).map(|value| value * scale)
}

/// Cell area (um²) from its devices by the rule above.
pub fn device_area(subcircuit: &Subcircuit) -> Result<f64, String> {
    let devices = devices(subcircuit)?;
    let sum: f64 = devices.iter().map(|device| device.m * device.w * (device.l + DIFFUSION_UM)).sum();
    Ok(AREA_FIXED_UM2 + AREA_PER_DEVICE * sum)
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
    fn kit_cell(name: &str) -> Subcircuit {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/netlists/kit_cells.spice");
        Netlist::read(&path).unwrap().subcircuit(name).unwrap()
    }

    #[test]
    fn device_area_meets_the_kit_lef_on_the_fitted_cells() {
        // the LEF sizes of einvp_1 (2.30 x 2.72) and ebufn_4 (5.98 x 2.72)
        for (name, lef) in [("sky130_fd_sc_hd__einvp_1", 2.30 * 2.72), ("sky130_fd_sc_hd__ebufn_4", 5.98 * 2.72)] {
            let area = device_area(&kit_cell(name)).unwrap();
            assert!((area - lef).abs() < 0.01 * lef, "{name}: {area} against {lef}");
        }
    }

    #[test]
    fn device_area_by_hand() {
        let text = ".subckt d A Z\nX0 Z A 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2\nX1 Z A 1 1 sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n";
        let found = subcircuit(text, "d", Path::new("d.spice")).unwrap();
        let sum = 2.0 * 0.65 * (0.15 + 0.31) + 1.0 * (0.15 + 0.31);
        assert!((device_area(&found).unwrap() - (2.85 + 1.79 * sum)).abs() < 1e-9);
        let devices = devices(&found).unwrap();
        assert_eq!(devices[0].m, 2.0);
        assert!((devices[1].w - 1.0).abs() < 1e-12 && (devices[1].l - 0.15).abs() < 1e-12);
    }

    #[test]
    fn devices_that_cannot_be_read_fail() {
        for (line, reason) in [
            ("X0 Z A 0 0 sky130_fd_pr__nfet_01v8 l=0.15", "no width"),
            ("X0 Z A 0 0 sky130_fd_pr__nfet_01v8 w=0.65", "no length"),
            ("X0 Z A 0 0 sky130_fd_pr__nfet_01v8 w=0.65q l=0.15", "w=0.65q is not a number"),
            ("X0 Z A 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1.5", "is not a device"),
            ("X0 Z A 0 0 sky130_fd_pr__nfet_01v8 w=0 l=0.15", "is not a device"),
            ("X0 Z A my_inverter", "my_inverter is not a device of the kit"),
            ("M0 Z A 0 0 nshort w=0.65 l=0.15", "not an instance of a kit device"),
        ] {
            let text = format!(".subckt d A Z\n{line}\n.ends\n");
            let found = subcircuit(&text, "d", Path::new("d.spice")).unwrap();
            let error = device_area(&found).unwrap_err();
            assert!(error.contains(reason), "{line}: {error}");
        }
        let empty = subcircuit(".subckt d A Z\n.ends\n", "d", Path::new("d.spice")).unwrap();
        assert!(device_area(&empty).unwrap_err().contains("has no devices"));
    }

    #[test]
    fn spice_numbers_take_their_suffix() {
        assert_eq!(spice_number("650000u"), Some(0.65));
        assert_eq!(spice_number("1e+06u"), Some(1.0));
        assert_eq!(spice_number("0.15"), Some(0.15));
        assert_eq!(spice_number("2meg"), Some(2e6));
        assert_eq!(spice_number("1.5e-3"), Some(1.5e-3));
        assert_eq!(spice_number("3x"), None);
        assert_eq!(spice_number(""), None);
    }
}
