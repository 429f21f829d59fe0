use std::fs;
use std::path::Path;
use std::process::Command;

#[test]
fn a_driver_with_its_enable_level_reversed_fails_naming_the_key_and_leaves_nothing() {
    let spec = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/failed_run/wrong_level.toml");
    let build = std::env::temp_dir().join(format!("zone-drift-failed-run-{}", std::process::id()));
    let _ = fs::remove_dir_all(&build);
    let output = Command::new(env!("CARGO_BIN_EXE_zone-drift"))
        .args(["run", spec.to_str().unwrap(), "-j", "2", "--set", "probe", "--build", build.to_str().unwrap()])
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);

    assert!(!output.status.success(), "{stdout}{stderr}");
    assert!(stderr.contains("Z did not follow A with TE_B high") && stderr.contains("enable_level"), "{stderr}");
    assert!(
        stderr.contains("1 of 1 cells and corners failed, so the run wrote nothing; 14 points simulated"),
        "{stderr}"
    );
    assert!(!stdout.contains("-0") && !stdout.contains("core-seconds"), "{stdout}");
    assert!(!build.join("cells").exists() && !build.join("runs").exists(), "the failed run left files");
    let _ = fs::remove_dir_all(&build);
}
