use std::fs;
use std::path::{Path, PathBuf};

use zone_drift::characterise::direct::{check_arcs, compare, Comparison, Quantity, Role};
use zone_drift::common::{ArcKind, Edge};
use zone_drift::simulate::job;
use zone_drift::simulate::pool::Pool;
use zone_drift::spec;

fn setup(spec: &spec::Spec, build: &Path) -> job::Setup {
    zone_drift::characterise::flow::setup_of(spec, build).unwrap()
}

fn quiet() -> Pool<'static> {
    Pool::new(2, &|_| {}).unwrap()
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn tiny_text() -> String {
    fs::read_to_string(case("check/tiny.lib")).unwrap()
}

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1e-30)
}

/// Runs ngspice through the whole check: the tiny library holds the project's own results for
/// einvp_1, so it passes, and a copy with one grid entry raised by a fifth must fail on that entry.
#[test]
fn ngspice_checks_the_tiny_library() {
    let spec = spec::read(&case("check/spec.toml")).unwrap();
    let folder = std::env::temp_dir().join(format!("zone-drift-check-run-{}", std::process::id()));
    let build = folder.join("build");
    fs::create_dir_all(&folder).unwrap();

    let report_path = folder.join("report.md");
    let summary =
        check_arcs(&case("check/tiny.lib"), &spec, &build, &report_path, &quiet(), &setup(&spec, &build)).unwrap();
    assert!(summary.starts_with("48 of 48 values pass"), "{summary}");
    let text = fs::read_to_string(&report_path).unwrap();
    assert_eq!(text.lines().filter(|line| line.starts_with("| sky130_fd_sc_hd__einvp_1 |")).count(), 48);
    assert_eq!(text.matches("| grid |").count(), 24);
    assert_eq!(text.matches("| held-out |").count(), 24);
    assert!(job::work_root(&build).join("check/tt_025C_1v80/sky130_fd_sc_hd__einvp_1/deck.sp").exists());

    // first row, last column of the combinational cell_fall
    let raised =
        tiny_text().replacen("\"0.03330253, 0.05001546, 0.08252261\"", "\"0.03330253, 0.05001546, 0.09902713\"", 1);
    assert_ne!(raised, tiny_text());
    let library = folder.join("raised.lib");
    fs::write(&library, raised).unwrap();
    let checked = compare(&library, &spec, &build, &quiet(), &setup(&spec, &build)).unwrap();
    assert!(checked.errors.is_empty(), "{:?}", checked.errors);
    let failed: Vec<&Comparison> = checked.comparisons.iter().filter(|comparison| !comparison.passes()).collect();
    assert!(!failed.is_empty());
    for comparison in &failed {
        assert_eq!(
            (comparison.kind, comparison.edge, comparison.quantity),
            (ArcKind::Combinational, Edge::Fall, Quantity::Delay)
        );
    }
    let entry = failed.iter().find(|comparison| comparison.spot.role == Role::Grid).expect("the raised entry fails");
    assert!(near(entry.spot.transition, 0.03e-9) && near(entry.spot.load, 0.013e-12));
    assert!(near(entry.table, 0.09902713e-9));
    assert!(check_arcs(&library, &spec, &build, &report_path, &quiet(), &setup(&spec, &build))
        .unwrap_err()
        .contains("outside the limit"));
    fs::remove_dir_all(&folder).unwrap();
}
