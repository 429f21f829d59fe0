use std::fs;
use std::path::{Path, PathBuf};

use serde_json::json;

use zone_drift::characterise::flow::setup_of;
use zone_drift::characterise::refine;
use zone_drift::checks::reconcile::{read_rows, reconcile, rounded};
use zone_drift::common::sha256;
use zone_drift::simulate::job;
use zone_drift::simulate::pool::Pool;
use zone_drift::spec;

const DELAY: &str = "sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/TE-Z/rise";
const SLEW: &str = "sky130_fd_sc_hd__einvp_1/tt_025C_1v80/slew/TE-Z/rise";

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn quiet() -> Pool<'static> {
    Pool::new(2, &|_| {}).unwrap()
}

fn item(name: &str, table_ps: f64, ngspice: [f64; 2]) -> serde_json::Value {
    json!({
        "gate": true,
        "name": name,
        "status": "fail",
        "table_ps": table_ps,
        "ngspice_ps": ngspice,
        "text": "the table gives 141.7 ps at slew 60 ps (a straight ramp), load 7 fF, Z starting at 0 V; ngspice 160 ps (-11.4%, allowed 8 ps) from A=0 TE=0",
    })
}

fn report_json(items: Vec<serde_json::Value>, digest: &str) -> String {
    json!({
        "name": "case",
        "checks": {"arcs": {"status": "fail", "items": items}},
        "inputs": {"tiny.lib": digest},
    })
    .to_string()
}

/// Runs ngspice on one point of the tiny library. The first run finds our figures; the second
/// gives signoff a delay near ours and a slew a fifth away, so that one item is explained and one is not.
#[test]
fn ngspice_reconciles_a_tiny_case() {
    let spec = spec::read(&case("reconcile/sky130A.toml")).unwrap();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("reconcile");
    let _ = fs::remove_dir_all(&folder);
    let build = folder.join("build");
    fs::create_dir_all(&folder).unwrap();
    let library = case("reconcile/tiny.lib");
    let digest = sha256(&fs::read(&library).unwrap());
    let report = folder.join("report.json");
    let out = folder.join("reconciled.csv");

    fs::write(&report, report_json(vec![item(DELAY, 141.7177, [1.0, 2.0]), item(SLEW, 133.558, [1.0, 2.0])], &digest))
        .unwrap();
    let summary = reconcile(
        &report,
        std::slice::from_ref(&library),
        &spec,
        &build,
        &out,
        None,
        &quiet(),
        &setup_of(&spec, &build).unwrap(),
    )
    .unwrap();
    assert!(summary.starts_with("0 of 2 failed delay and slew items"), "{summary}");
    assert!(job::work_root(&build).join("reconcile/tt_025C_1v80/sky130_fd_sc_hd__einvp_1/deck.sp").exists());
    let first = read_rows(&fs::read_to_string(&out).unwrap(), &out).unwrap();
    let (delay, slew) = (&first[0].0, &first[1].0);
    assert_eq!((delay.item.as_str(), slew.item.as_str()), (DELAY, SLEW));
    assert_eq!((delay.slew_ps, delay.load_ff, delay.z_capacitance_ff), (60.0, 7.0, 1.4));
    for row in [delay, slew] {
        // the table holds our own figure, and signoff's load adds 1.4 fF
        assert!(refine::within(row.table_ps * 1e-12, row.ours_project_ps * 1e-12), "{row:?}");
        assert!(row.ours_as_signoff_ps > row.ours_project_ps * 1.02, "{row:?}");
        assert_eq!(row.signoff_ps, 2.0);
    }

    let near_delay = [delay.ours_as_signoff_ps * 0.97, delay.ours_as_signoff_ps * 1.1];
    let far_slew = [slew.ours_as_signoff_ps * 1.2, slew.ours_as_signoff_ps * 1.3];
    fs::write(&report, report_json(vec![item(DELAY, 141.7177, near_delay), item(SLEW, 133.558, far_slew)], &digest))
        .unwrap();
    let summary = reconcile(
        &report,
        std::slice::from_ref(&library),
        &spec,
        &build,
        &out,
        None,
        &quiet(),
        &setup_of(&spec, &build).unwrap(),
    )
    .unwrap();
    assert!(summary.starts_with("1 of 2 failed delay and slew items"), "{summary}");
    let second = read_rows(&fs::read_to_string(&out).unwrap(), &out).unwrap();
    assert_eq!((second[0].1, second[1].1), (true, false));
    assert_eq!(second[0].0.ours_as_signoff_ps, delay.ours_as_signoff_ps, "a second run repeats the first");
    assert_eq!(second[0].0.signoff_ps, rounded(near_delay[0]));
    fs::remove_dir_all(&folder).unwrap();
}
