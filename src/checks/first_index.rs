use std::path::{Path, PathBuf};

use crate::common::GATE_OUTPUT;
use crate::common::{count, Edge, Table};
use crate::liberty::reader::{self, Library, Timing};
use crate::spec::Spec;

/// The writer prints numbers to 0.01 %, so an index is taken as matching within that
/// fraction of itself. The absolute part only keeps rounding of tiny indices from failing.
const RELATIVE: f64 = 1e-4;
const ABSOLUTE_PF: f64 = 1e-9;

const PF: f64 = 1e-12;

/// Checks every library and returns the summary line, or every problem found.
pub fn first_index(paths: &[PathBuf], spec: &Spec) -> Result<String, String> {
    if paths.is_empty() {
        return Err("first index: no library given".to_string());
    }

    let mut problems = Vec::new();
    let mut checked = 0;
    for path in paths {
        match reader::read(path) {
            Ok(library) => checked += check_library(&library, path, spec, &mut problems),
            Err(error) => problems.push(error.to_string()),
        }
    }

    let summary = format!(
        "first index: {} checked in {}",
        count(checked, "table", "tables"),
        count(paths.len(), "library", "libraries")
    );
    if problems.is_empty() {
        Ok(summary)
    } else {
        Err(format!("{summary}, {} found:\n{}", count(problems.len(), "problem", "problems"), problems.join("\n")))
    }
}

/// Checks every table on Z of every cell and returns how many tables it checked.
pub fn check_library(library: &Library, path: &Path, spec: &Spec, problems: &mut Vec<String>) -> usize {
    let file = path.display();
    let mut checked = 0;
    for cell in &library.cells {
        // a gate's Y is never three-state, so its first index is the spec's first load itself
        let own = match (spec.driver(&cell.name), spec.gate(&cell.name)) {
            (Some(driver), _) => reader::reading(cell).map(|reading| ("Z", &driver.class, Some(reading))),
            (None, Some(gate)) => reader::gate_reading(cell).map(|_| (GATE_OUTPUT, &gate.class, None)),
            (None, None) => {
                problems.push(format!(
                    "{file}:{}: cell {} is no cell of {}",
                    cell.line,
                    cell.name,
                    spec.file.display()
                ));
                continue;
            }
        };
        let (output, class, reading) = match own {
            Ok(own) => own,
            Err(message) => {
                problems.push(format!("{file}:{}: {message}", cell.line));
                continue;
            }
        };
        let own_capacitance = |edge: Edge| reading.as_ref().map_or(0.0, |reading| reading.z(edge));
        let wanted = spec.grid(class).load_pf[0];
        let Some(pin) = cell.pin(output) else {
            problems.push(format!("{file}:{}: cell {} has no pin {output}", cell.line, cell.name));
            continue;
        };

        for timing in &pin.timing {
            for (name, edge, table) in tables(timing) {
                checked += 1;
                let Some(&index) = table.index_2.first() else {
                    problems.push(format!(
                        "{file}:{}: cell {} {name} of the {}-{output} group has no index_2",
                        timing.line, cell.name, timing.related_pin
                    ));
                    continue;
                };
                let index_pf = index / PF;
                let found = index_pf - own_capacitance(edge) / PF;
                if !matches(index_pf, found, wanted) {
                    let what = match reading {
                        Some(_) => format!("index_2[0] less {output}'s {edge}_capacitance"),
                        None => "index_2[0]".to_string(),
                    };
                    problems.push(format!(
                        "{file}:{}: cell {} {name} of the {}-{output} group: {what} is {found:.8} pF, wanted {wanted} pF \
                         (load_pf[0] of grid.{class})",
                        timing.line, cell.name, timing.related_pin
                    ));
                }
            }
        }
    }

    if checked == 0 {
        problems.push(format!("{file}: library {} has no table on an output, so nothing was checked", library.name));
    }
    checked
}

/// Whether the load found beyond Z's capacitance equals the spec's, all in pF.
fn matches(index: f64, found: f64, wanted: f64) -> bool {
    (found - wanted).abs() <= RELATIVE * index.abs() + ABSOLUTE_PF
}

/// The tables of a group that have a load index; the scalar transitions of a disable arc have none.
fn tables(timing: &Timing) -> Vec<(&'static str, Edge, &Table)> {
    let disabling = timing.timing_type.as_deref() == Some("three_state_disable");
    [
        ("cell_rise", Edge::Rise, &timing.cell_rise),
        ("rise_transition", Edge::Rise, &timing.rise_transition),
        ("cell_fall", Edge::Fall, &timing.cell_fall),
        ("fall_transition", Edge::Fall, &timing.fall_transition),
    ]
    .into_iter()
    .filter_map(|(name, edge, table)| table.as_ref().map(|table| (name, edge, table)))
    .filter(|(_, _, table)| !(disabling && table.is_scalar()))
    .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/first_index").join(name)
    }

    fn spec() -> Spec {
        crate::spec::read(&case("spec.toml")).unwrap_or_else(|error| panic!("{error}"))
    }

    fn passes(names: &[&str]) -> String {
        let paths: Vec<PathBuf> = names.iter().map(|name| case(name)).collect();
        first_index(&paths, &spec()).unwrap_or_else(|error| panic!("{error}"))
    }

    /// The problem lines of a failed check, after its summary line.
    fn problems(names: &[&str]) -> (String, Vec<String>) {
        let paths: Vec<PathBuf> = names.iter().map(|name| case(name)).collect();
        let error = first_index(&paths, &spec()).expect_err("the check must fail");
        let mut lines = error.lines().map(str::to_string);
        let summary = lines.next().unwrap();
        (summary, lines.collect())
    }

    /// Line of the `nth` timing group (from 0) in a case file.
    fn group_line(name: &str, nth: usize) -> usize {
        let text = std::fs::read_to_string(case(name)).unwrap();
        text.lines()
            .enumerate()
            .filter(|(_, line)| line.trim() == "timing () {")
            .nth(nth)
            .map(|(number, _)| number + 1)
            .expect("timing group in the case file")
    }

    // tolerance

    #[test]
    fn tolerance_just_inside_and_just_past() {
        let limit = 1e-4 * 0.0055 + 1e-9;
        assert!(matches(0.0055, 0.0025 + 0.99 * limit, 0.0025));
        assert!(matches(0.0055, 0.0025 - 0.99 * limit, 0.0025));
        assert!(!matches(0.0055, 0.0025 + 1.01 * limit, 0.0025));
        assert!(!matches(0.0055, 0.0025 - 1.01 * limit, 0.0025));
        assert!(matches(0.0, 0.5e-9, 0.0));
        assert!(!matches(0.0, 1.5e-9, 0.0));
        assert!(!matches(0.0055, f64::NAN, 0.0025));
    }

    // libraries that pass

    #[test]
    fn each_edge_on_its_own_capacitance_passes() {
        assert_eq!(passes(&["good.lib"]), "first index: 16 tables checked in 1 library");
    }

    #[test]
    fn indices_just_inside_the_tolerance_pass() {
        assert_eq!(passes(&["inside.lib"]), "first index: 8 tables checked in 1 library");
        assert_eq!(passes(&["good.lib", "inside.lib"]), "first index: 24 tables checked in 2 libraries");
    }

    // libraries that fail

    #[test]
    fn index_on_the_larger_capacitance_fails() {
        let (summary, found) = problems(&["larger.lib"]);
        assert_eq!(summary, "first index: 16 tables checked in 1 library, 8 problems found:");
        assert_eq!(found.len(), 8, "{found:#?}");

        // ebufn_2 has the larger fall capacitance, einvp_2 the larger rise capacitance
        let of = |cell: &str| found.iter().filter(|line| line.contains(cell)).collect::<Vec<_>>();
        for line in of("sky130_fd_sc_hd__ebufn_2 ") {
            assert!(
                line.contains("rise_capacitance is 0.00290000 pF, wanted 0.0025 pF (load_pf[0] of grid.small)"),
                "{line}"
            );
        }
        for line in of("sky130_fd_sc_hd__einvp_2 ") {
            assert!(
                line.contains("fall_capacitance is 0.00550000 pF, wanted 0.005 pF (load_pf[0] of grid.large)"),
                "{line}"
            );
        }
        assert_eq!(of("sky130_fd_sc_hd__ebufn_2 ").len(), 4);
        assert_eq!(of("sky130_fd_sc_hd__einvp_2 ").len(), 4);
    }

    #[test]
    fn just_past_the_tolerance_above_fails() {
        let (_, found) = problems(&["past_above.lib"]);
        let line = group_line("past_above.lib", 0);
        assert_eq!(
            found,
            vec![format!(
                "{}:{line}: cell sky130_fd_sc_hd__ebufn_2 cell_rise of the A-Z group: index_2[0] less Z's \
                 rise_capacitance is 0.00250056 pF, wanted 0.0025 pF (load_pf[0] of grid.small)",
                case("past_above.lib").display()
            )]
        );
    }

    #[test]
    fn just_past_the_tolerance_below_fails() {
        let (_, found) = problems(&["past_below.lib"]);
        let line = group_line("past_below.lib", 1);
        assert_eq!(found.len(), 1, "{found:#?}");
        assert!(
            found[0].starts_with(&format!(
                "{}:{line}: cell sky130_fd_sc_hd__ebufn_2 fall_transition of the TE_B-Z group",
                case("past_below.lib").display()
            )),
            "{}",
            found[0]
        );
        assert!(found[0].contains("fall_capacitance is 0.00249940 pF, wanted 0.0025 pF"), "{}", found[0]);
    }

    #[test]
    fn z_counted_twice_fails() {
        let (_, found) = problems(&["z_twice.lib"]);
        assert_eq!(found.len(), 1, "{found:#?}");
        assert!(found[0].contains(&format!(":{}: ", group_line("z_twice.lib", 1))), "{}", found[0]);
        assert!(found[0].contains("rise_transition of the TE_B-Z group"), "{}", found[0]);
        assert!(found[0].contains("is 0.00550000 pF, wanted 0.0025 pF"), "{}", found[0]);
    }

    #[test]
    fn swapped_edges_fail() {
        let (_, found) = problems(&["swapped.lib"]);
        assert_eq!(found.len(), 8, "{found:#?}");
        let rise = found.iter().filter(|line| line.contains("rise_capacitance is 0.00290000 pF")).count();
        let fall = found.iter().filter(|line| line.contains("fall_capacitance is 0.00210000 pF")).count();
        assert_eq!((rise, fall), (4, 4), "{found:#?}");
    }

    #[test]
    fn cell_outside_the_spec_fails() {
        let (summary, found) = problems(&["stranger.lib"]);
        assert!(summary.starts_with("first index: 8 tables checked in 1 library"), "{summary}");
        assert_eq!(found.len(), 1, "{found:#?}");
        assert!(found[0].contains("cell sky130_fd_sc_hd__ebufn_1 is no cell of"), "{}", found[0]);
        assert!(found[0].ends_with("first_index/spec.toml"), "{}", found[0]);
    }

    #[test]
    fn missing_rise_capacitance_fails() {
        let (summary, found) = problems(&["no_rise_capacitance.lib"]);
        assert!(found[0].contains("cell sky130_fd_sc_hd__ebufn_2 pin Z has no rise_capacitance"), "{}", found[0]);
        assert!(found[1].contains("has no table on an output"), "{}", found[1]);
        assert_eq!(found.len(), 2, "{found:#?}");
        assert!(summary.starts_with("first index: 0 tables checked"), "{summary}");
    }

    #[test]
    fn library_without_tables_on_z_fails() {
        let (summary, found) = problems(&["no_tables.lib"]);
        assert!(summary.starts_with("first index: 0 tables checked in 1 library"), "{summary}");
        assert_eq!(
            found,
            vec![format!(
                "{}: library zone_drift_case_tt_025C_1v80 has no table on an output, so nothing was checked",
                case("no_tables.lib").display()
            )]
        );
    }

    #[test]
    fn table_without_index_2_fails() {
        let (_, found) = problems(&["no_index_2.lib"]);
        assert_eq!(found.len(), 1, "{found:#?}");
        assert!(found[0].contains("cell_fall has no index_2"), "{}", found[0]);

        // the reader refuses such a table, so the check's own guard is tried on a built library
        let mut library = reader::read(&case("good.lib")).unwrap();
        let z = library.cells[0].pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        z.timing[1].cell_fall.as_mut().unwrap().index_2.clear();
        let mut found = Vec::new();
        assert_eq!(check_library(&library, Path::new("built.lib"), &spec(), &mut found), 16);
        assert_eq!(found.len(), 1, "{found:#?}");
        assert!(found[0].starts_with("built.lib:"), "{}", found[0]);
        assert!(
            found[0].ends_with("cell sky130_fd_sc_hd__ebufn_2 cell_fall of the TE_B-Z group has no index_2"),
            "{}",
            found[0]
        );
    }

    #[test]
    fn scalar_disable_transitions_carry_no_index_but_their_delays_do() {
        let mut library = reader::read(&case("good.lib")).unwrap();
        let z = library.cells[0].pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        let mut release = z.timing[1].clone();
        release.timing_type = Some("three_state_disable".to_string());
        release.rise_transition = Some(Table::scalar(0.0));
        release.fall_transition = Some(Table::scalar(0.0));
        z.timing.push(release);
        let mut found = Vec::new();
        assert_eq!(check_library(&library, Path::new("built.lib"), &spec(), &mut found), 18);
        assert!(found.is_empty(), "{found:#?}");

        // a disable delay off the grid's first load fails like any other table
        let z = library.cells[0].pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        z.timing[2].cell_rise.as_mut().unwrap().index_2[0] += 0.001 * PF;
        // a scalar in another group has no index to check, which is a problem
        z.timing[0].fall_transition = Some(Table::scalar(0.0));
        let mut found = Vec::new();
        check_library(&library, Path::new("built.lib"), &spec(), &mut found);
        assert_eq!(found.len(), 2, "{found:#?}");
        assert!(found.iter().any(|line| line.contains("cell_rise of the TE_B-Z group: index_2[0]")), "{found:#?}");
        assert!(
            found.iter().any(|line| line.contains("fall_transition of the A-Z group has no index_2")),
            "{found:#?}"
        );
    }

    #[test]
    fn garbled_or_missing_library_fails() {
        let (summary, found) = problems(&["garbled.lib"]);
        assert!(summary.starts_with("first index: 0 tables checked in 1 library"), "{summary}");
        assert_eq!(found.len(), 1, "{found:#?}");
        assert!(found[0].starts_with(&case("garbled.lib").display().to_string()), "{}", found[0]);

        let (_, found) = problems(&["good.lib", "absent.lib"]);
        assert_eq!(found.len(), 1, "{found:#?}");
        assert!(found[0].contains("absent.lib") && found[0].contains("cannot read"), "{}", found[0]);

        assert!(first_index(&[], &spec()).is_err());
    }

    #[test]
    fn every_library_is_checked_in_either_order() {
        for names in [["good.lib", "past_above.lib"], ["past_above.lib", "good.lib"]] {
            let (summary, found) = problems(&names);
            assert_eq!(summary, "first index: 24 tables checked in 2 libraries, 1 problem found:");
            assert_eq!(found.len(), 1, "{found:#?}");
            assert!(found[0].starts_with(&case("past_above.lib").display().to_string()), "{}", found[0]);
        }
    }

    // gates

    fn gate_case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gates").join(name)
    }

    fn gate_spec() -> Spec {
        crate::spec::read(&gate_case("spec.toml")).unwrap_or_else(|error| panic!("{error}"))
    }

    const GATE_INDEX: &str = "index_2 (\"0.0025, 0.01, 0.04\");";

    /// The gate case with the `nth` load index (from 0) replaced, checked as a built library.
    fn gate_problems(nth: usize, first: &str) -> (usize, Vec<String>) {
        let text = std::fs::read_to_string(gate_case("nand2.lib")).unwrap();
        let at = text.match_indices(GATE_INDEX).nth(nth).expect("load index in the gate case").0;
        let index = format!("index_2 (\"{first}, 0.01, 0.04\");");
        let edited = format!("{}{}{}", &text[..at], index, &text[at + GATE_INDEX.len()..]);
        let library = reader::parse(&edited, Path::new("gate.lib")).unwrap();
        let mut found = Vec::new();
        let checked = check_library(&library, Path::new("gate.lib"), &gate_spec(), &mut found);
        (checked, found)
    }

    #[test]
    fn a_gate_index_on_the_first_load_passes() {
        let paths = [gate_case("nand2.lib")];
        assert_eq!(first_index(&paths, &gate_spec()), Ok("first index: 8 tables checked in 1 library".to_string()));
        // just inside the rounding step on either side
        for first in ["0.00250025", "0.00249975"] {
            assert_eq!(gate_problems(0, first), (8, Vec::new()), "{first}");
        }
    }

    #[test]
    fn a_gate_index_one_rounding_step_off_fails() {
        let (checked, found) = gate_problems(0, "0.00250026");
        assert_eq!(checked, 8);
        assert_eq!(
            found,
            vec!["gate.lib:77: cell zd_case_nand2 cell_rise of the A-Y group: index_2[0] is 0.00250026 pF, \
                  wanted 0.0025 pF (load_pf[0] of grid.gate)"
                .to_string()]
        );
        let (_, found) = gate_problems(7, "0.00249974");
        assert_eq!(found.len(), 1, "{found:#?}");
        assert!(found[0].contains("fall_transition of the B-Y group"), "{}", found[0]);
        assert!(found[0].contains("index_2[0] is 0.00249974 pF, wanted 0.0025 pF"), "{}", found[0]);
    }

    #[test]
    fn a_gate_that_cannot_be_read_fails() {
        let mut library = reader::read(&gate_case("nand2.lib")).unwrap();
        let y = library.cells[0].pins.iter_mut().find(|pin| pin.name == "Y").unwrap();
        y.function = None;
        let mut found = Vec::new();
        assert_eq!(check_library(&library, Path::new("gate.lib"), &gate_spec(), &mut found), 0);
        assert_eq!(found.len(), 2, "{found:#?}");
        assert!(found[0].contains("cell zd_case_nand2 pin Y has no function"), "{}", found[0]);
        assert!(found[1].contains("has no table on an output"), "{}", found[1]);

        // a gate's library against a spec that names only drivers
        let library = reader::read(&gate_case("nand2.lib")).unwrap();
        let mut found = Vec::new();
        check_library(&library, Path::new("gate.lib"), &spec(), &mut found);
        assert!(found[0].contains("cell zd_case_nand2 is no cell of"), "{}", found[0]);
    }
}
