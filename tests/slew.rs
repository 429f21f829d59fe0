use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use zone_drift::checks::slew;
use zone_drift::liberty::reader;

const NS: f64 = 1e-9;
const CELL: &str = "sky130_fd_sc_hd__einvn_4";

fn sample() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/sample.lib")
}

fn folder(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("slew").join(test);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap_or_else(|error| panic!("{}: {}", folder.display(), error));
    }
    fs::create_dir_all(&folder).unwrap_or_else(|error| panic!("{}: {}", folder.display(), error));
    folder
}

fn rows(csv: &Path) -> Vec<Vec<String>> {
    let text = fs::read_to_string(csv).unwrap_or_else(|error| panic!("{}: {}", csv.display(), error));
    let mut lines = text.lines();
    assert_eq!(lines.next(), Some(slew::CSV_HEADER));
    lines.map(|line| line.split(',').map(str::to_string).collect()).collect()
}

/// Runs the command with PATH set to `bin` alone, so that the `sta` found is the stand-in there or none.
fn slew_test_on_path(bin: &Path, library: &Path, build: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_zone-drift"))
        .arg("slew-test")
        .arg(library)
        .arg("--build")
        .arg(build)
        .env("PATH", bin)
        .output()
        .unwrap()
}

fn stand_in(folder: &Path, body: &str) -> PathBuf {
    let bin = folder.join("bin");
    fs::create_dir_all(&bin).unwrap();
    let script = bin.join("sta");
    fs::write(&script, format!("#!/bin/sh\n{body}")).unwrap();
    fs::set_permissions(&script, fs::Permissions::from_mode(0o755)).unwrap();
    bin
}

fn fails_with(output: &Output, wanted: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{stderr}");
    assert!(stderr.contains(wanted), "`{stderr}` lacks `{wanted}`");
}

// sample library

#[test]
fn sample_library_passes() {
    let build = folder("sample");
    let out = build.join("reports/slew.csv");
    let summary = slew::slew_test(&[sample()], &build, Some(&out)).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(summary, format!("slew test: 4 items compared on 1 cell in 1 library, CSV {}", out.display()));

    // the enable arc has the larger transitions, and sets the slew until it is disabled
    let rows = rows(&out);
    assert_eq!(rows.len(), 4);
    for row in &rows {
        assert_eq!((row[1].as_str(), row[12].as_str()), (CELL, "pass"), "{row:?}");
        let expected = if row[2] == "timed" { &row[8] } else { &row[7] };
        assert_eq!(&row[10], expected, "{row:?}");
        assert_eq!(&row[11], expected, "{row:?}");
    }
    assert!(build.join(format!("slew/sample/{CELL}.log")).exists());
}

#[test]
fn disable_transition_above_zero_fails_on_its_edge() {
    let text = fs::read_to_string(sample()).unwrap();
    let library = reader::read(&sample()).unwrap_or_else(|error| panic!("{error}"));
    let largest = library
        .cells
        .iter()
        .flat_map(|cell| &cell.pins)
        .flat_map(|pin| &pin.timing)
        .flat_map(|timing| [&timing.rise_transition, &timing.fall_transition])
        .flatten()
        .flat_map(|table| table.values.iter().flatten())
        .fold(0.0_f64, |largest, &value| largest.max(value));
    let patched_ns = format!("{:.6}", 2.0 * largest / NS);

    // deliberate test bug: the disable arc's rise_transition is raised from 0 to twice the
    // largest transition of the library, which OpenSTA then takes as the slew of Z rising
    let old = "rise_transition (scalar) {\n          values (\"0\");";
    assert_eq!(text.matches(old).count(), 1);
    let new = format!("rise_transition (scalar) {{\n          values (\"{patched_ns}\");");
    let build = folder("patched");
    let patched = build.join("sample_patched.lib");
    fs::write(&patched, text.replacen(old, &new, 1)).unwrap();

    let out = build.join("slew.csv");
    let error =
        slew::slew_test(std::slice::from_ref(&patched), &build, Some(&out)).expect_err("the patched library must fail");
    let lines: Vec<&str> = error.lines().collect();
    assert_eq!(lines.len(), 3, "{error}");
    assert_eq!(lines[1], "1 problem found:");
    assert!(
        lines[2].starts_with(&format!(
            "{}: cell {CELL} Z rise slew with the enable arcs timed: OpenSTA gave {patched_ns} ns, expected 1.3",
            patched.display()
        )),
        "{}",
        lines[2]
    );
    assert!(
        lines[2].ends_with(&format!("; the three_state_disable rise_transition is {patched_ns} ns")),
        "{}",
        lines[2]
    );

    let failed: Vec<Vec<String>> = rows(&out).into_iter().filter(|row| row[12] != "pass").collect();
    assert_eq!(failed.len(), 1, "{failed:?}");
    assert_eq!((failed[0][2].as_str(), failed[0][3].as_str()), ("timed", "rise"));
    assert_eq!((failed[0][9].as_str(), failed[0][11].as_str()), (patched_ns.as_str(), patched_ns.as_str()));
}

// inputs that fail

#[test]
fn missing_library_fails() {
    let build = folder("missing");
    let error = slew::slew_test(&[sample(), build.join("absent.lib")], &build, None).unwrap_err();
    assert!(error.starts_with("slew test: 4 items compared on 1 cell in 2 libraries"), "{error}");
    assert!(
        error.ends_with(&format!(
            "{}: cannot read: No such file or directory (os error 2)",
            build.join("absent.lib").display()
        )),
        "{error}"
    );
}

#[test]
fn cell_without_z_fails() {
    let build = folder("no_z");
    let library = build.join("no_z.lib");
    fs::write(&library, fs::read_to_string(sample()).unwrap().replace("pin (\"Z\")", "pin (\"Y\")")).unwrap();
    let error = slew::slew_test(std::slice::from_ref(&library), &build, None).unwrap_err();
    assert!(error.contains(&format!("cell {CELL} has no pin Z")), "{error}");
    assert!(error.contains("library zd_sample_tt_025C_1v80 gave no slew to compare"), "{error}");
}

#[test]
fn sta_absent_fails() {
    let build = folder("absent");
    let bin = build.join("bin");
    fs::create_dir_all(&bin).unwrap();
    fails_with(&slew_test_on_path(&bin, &sample(), &build), "cannot start sta");
}

#[test]
fn sta_crash_fails() {
    let build = folder("crash");
    let bin = stand_in(&build, "kill -SEGV $$\n");
    fails_with(&slew_test_on_path(&bin, &sample(), &build), "sta exited with signal: 11");
}

#[test]
fn sta_exit_status_fails() {
    let build = folder("status");
    let bin = stand_in(&build, "echo 'zd_slew timed rise 1.3'\nexit 1\n");
    fails_with(&slew_test_on_path(&bin, &sample(), &build), "sta exited with exit status: 1");
}

#[test]
fn unparsed_sta_line_fails() {
    let build = folder("unparsed");
    let good = "echo 'zd_slew timed rise 1.315932'\necho 'zd_slew timed fall 1.416043'\n\
                echo 'zd_slew disabled rise 0.303656'\necho 'zd_slew disabled fall 0.403878'\n";
    let bin = stand_in(&build, &format!("{good}echo 'Warning: sample.lib line 154, no rise_transition'\n"));
    fails_with(
        &slew_test_on_path(&bin, &sample(), &build),
        "unparsed sta output `Warning: sample.lib line 154, no rise_transition`",
    );

    // the same four lines alone pass, so the stand-in is read as sta would be
    let bin = stand_in(&build, good);
    let output = slew_test_on_path(&bin, &sample(), &build);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    let bin = stand_in(&build, "echo 'zd_slew timed rise 1.315932'\n");
    fails_with(&slew_test_on_path(&bin, &sample(), &build), "sta printed no timed fall slew");

    let bin = stand_in(&build, &format!("{good}echo 'Error: late' >&2\n"));
    fails_with(&slew_test_on_path(&bin, &sample(), &build), "sta wrote to stderr");
}
