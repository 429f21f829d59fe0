use std::path::Path;
use std::process::Command;

fn run(program: &str, arguments: &[&str], file: &str) -> String {
    let output = Command::new(program)
        .args(arguments)
        .output()
        .unwrap_or_else(|error| panic!("{program} cannot be run: {error}"));
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{program} exited with {}:\n{text}", output.status);
    // the path is left out of the scan, because a checkout folder may be named anything
    let lower = text.replace(file, "").to_lowercase();
    assert!(!lower.contains("warning") && !lower.contains("error"), "{program} complained:\n{text}");
    text
}

/// The committed sample, which the writer's own test keeps current, reads cleanly in OpenSTA and Yosys.
#[test]
fn sample_library_reads_cleanly() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/sample.lib");
    let file = path.to_str().unwrap();

    let script = std::env::temp_dir().join(format!("zd-liberty-{}.tcl", std::process::id()));
    std::fs::write(&script, format!("read_liberty {file}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n"))
        .unwrap();
    let result = std::panic::catch_unwind(|| run("sta", &["-no_init", "-no_splash", script.to_str().unwrap()], file));
    std::fs::remove_file(&script).unwrap();
    match result {
        Ok(log) => assert_eq!(log.trim(), "cells 1"),
        Err(panic) => std::panic::resume_unwind(panic),
    }

    let log = run("yosys", &["-p", &format!("read_liberty -lib {file}")], file);
    assert!(log.contains("Imported 1 cell types from liberty file."), "{log}");
}
