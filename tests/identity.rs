use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use zone_drift::common::sha256;
use zone_drift::simulate::identity::ngspice;

fn folder(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("identity").join(test);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap_or_else(|error| panic!("{}: {}", folder.display(), error));
    folder
}

#[test]
fn version_is_ngspice_45() {
    let found = ngspice("").unwrap();
    assert!(found.version.contains("ngspice-45"), "{}", found.version);
}

// the jobs start ngspice without SPICE_SCRIPTS and SPICE_LIB_DIR, and so does this run
#[test]
fn spinit_is_the_one_in_the_search_path_that_ngspice_reports() {
    let folder = folder("sourcepath");
    fs::write(folder.join("ask.sp"), "* sourcepath\n.control\necho zd_sourcepath $sourcepath\n.endc\n.end\n").unwrap();
    let output = Command::new("ngspice")
        .args(["-n", "-b", "ask.sp"])
        .current_dir(&folder)
        .env("HOME", &folder)
        .env_remove("SPICE_USERINIT_DIR")
        .env_remove("SPICE_SCRIPTS")
        .env_remove("SPICE_LIB_DIR")
        .stdin(Stdio::null())
        .output()
        .unwrap();
    fs::remove_dir_all(&folder).unwrap();
    let text = String::from_utf8_lossy(&output.stdout);
    let line = text.lines().find_map(|line| line.strip_prefix("zd_sourcepath ")).unwrap_or_else(|| panic!("{}", text));
    let scripts = line.split_whitespace().nth(1).unwrap_or_else(|| panic!("{}", line));
    let spinit = fs::read(Path::new(scripts).join("spinit")).unwrap_or_else(|error| panic!("{scripts}: {error}"));
    assert_eq!(ngspice("").unwrap().spinit, sha256(&spinit), "{}", line);
}
