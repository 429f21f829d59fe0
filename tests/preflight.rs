use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const BAD_FUNCTION: &str = "tests/cases/preflight/kit_function.toml";

fn folder(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("preflight").join(test);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap_or_else(|error| panic!("{}: {}", folder.display(), error));
    }
    fs::create_dir_all(&folder).unwrap_or_else(|error| panic!("{}: {}", folder.display(), error));
    folder
}

/// Runs zone-drift with a stand-in ngspice ahead of the real one on PATH, which writes a mark
/// file whenever it is started and then fails.
fn run_with_stand_in(folder: &Path, spec: &Path) -> (Output, PathBuf) {
    let bin = folder.join("bin");
    let mark = folder.join("ngspice.started");
    fs::create_dir_all(&bin).unwrap();
    let script = bin.join("ngspice");
    fs::write(&script, format!("#!/bin/sh\necho \"$PWD\" >> '{}'\nexit 1\n", mark.display())).unwrap();
    fs::set_permissions(&script, fs::Permissions::from_mode(0o755)).unwrap();

    let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap_or_default());
    let output = Command::new(env!("CARGO_BIN_EXE_zone-drift"))
        .arg("run")
        .arg(spec)
        .args(["-j", "1", "--build"])
        .arg(folder.join("build"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PATH", path)
        .output()
        .unwrap_or_else(|error| panic!("cannot start zone-drift: {}", error));
    (output, mark)
}

#[test]
fn bad_driver_stops_the_run_before_ngspice() {
    let folder = folder("bad_function");
    let (output, mark) = run_with_stand_in(&folder, Path::new(BAD_FUNCTION));
    let stderr = String::from_utf8_lossy(&output.stderr);

    assert_eq!(output.status.code(), Some(1), "{}", stderr);
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set");
    let expected = format!(
        "zone-drift: {}: driver[1].function: pin B is not a port of sky130_fd_sc_hd__einvn_1 in \
         {}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (ports: A TE_B VGND VNB VPB VPWR Z)",
        BAD_FUNCTION, root
    );
    assert_eq!(stderr.trim_end(), expected);
    assert!(!mark.exists(), "ngspice was started in {}", fs::read_to_string(&mark).unwrap_or_default());
    assert!(!folder.join("build").exists(), "the run made its build folder");
}

// the good spec must reach the stand-in ngspice, or the test above proves nothing
#[test]
fn stand_in_marks_a_start() {
    let folder = folder("stand_in");
    let text = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(BAD_FUNCTION)).unwrap();
    let good = text.replace("function = \"!B\"", "function = \"!A\"");
    assert_ne!(good, text, "{} must have the bad function", BAD_FUNCTION);
    let spec = folder.join("good.toml");
    fs::write(&spec, good).unwrap();

    let (output, _) = run_with_stand_in(&folder, &spec);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{}", stderr);
    // the run reaches ngspice at the identity of the cache's key, which the stand-in fails
    assert!(
        stderr.contains(&format!("{}: no data folder compiled in", folder.join("bin/ngspice").display())),
        "{}",
        stderr
    );
}

#[test]
fn kit_specs_pass() {
    for file in ["spec/ci.toml", "spec/default.toml"] {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(file);
        let spec = zone_drift::spec::read(&path).unwrap_or_else(|error| panic!("{error}"));
        zone_drift::spec::check_drivers(&spec).unwrap_or_else(|errors| panic!("{errors}"));
    }
}
