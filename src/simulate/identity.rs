use std::ffi::{OsStr, OsString};
use std::fs;
use std::os::unix::ffi::OsStrExt;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::common::sha256;

/// What decides the results of ngspice besides the deck: its version line, its binary, its
/// spinit and the `.spiceinit` of the job folder (digests in lower-case hex).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Ngspice {
    /// the whole output of `ngspice -v`, standard output then standard error
    pub version: String,
    pub binary: String,
    pub spinit: String,
    pub spiceinit: String,
}

/// The identity of the ngspice that the jobs start, from the environment that they inherit.
/// The jobs start ngspice without SPICE_SCRIPTS and SPICE_LIB_DIR, so the spinit is always the one
/// under the binary's compiled-in data folder.
pub fn ngspice(spiceinit: &str) -> Result<Ngspice, String> {
    let path = std::env::var_os("PATH");
    ngspice_with(path.as_deref(), None, None, spiceinit)
}

fn ngspice_with(
    path: Option<&OsStr>,
    scripts: Option<&OsStr>,
    library: Option<&OsStr>,
    spiceinit: &str,
) -> Result<Ngspice, String> {
    let binary = binary_on(path)?;
    let bytes = fs::read(&binary).map_err(|error| format!("{}: cannot read ngspice: {}", binary.display(), error))?;
    let spinit = spinit_path(scripts, library, &binary, &bytes)?;
    let spinit_bytes = fs::read(&spinit)
        .map_err(|error| format!("{}: cannot read the spinit of {}: {}", spinit.display(), binary.display(), error))?;
    Ok(Ngspice {
        version: version(&binary)?,
        binary: sha256(&bytes),
        spinit: sha256(&spinit_bytes),
        spiceinit: sha256(spiceinit.as_bytes()),
    })
}

/// The `ngspice` that a search of `path` finds, as execvp searches it, with symbolic links
/// followed.
fn binary_on(path: Option<&OsStr>) -> Result<PathBuf, String> {
    // execvp falls back to /bin:/usr/bin when PATH is not set
    let path = path.unwrap_or(OsStr::new("/bin:/usr/bin"));
    for folder in path.as_bytes().split(|&byte| byte == b':') {
        let folder = if folder.is_empty() { Path::new(".") } else { Path::new(OsStr::from_bytes(folder)) };
        let candidate = folder.join("ngspice");
        let Ok(metadata) = fs::metadata(&candidate) else {
            continue;
        };
        if metadata.is_file() && metadata.permissions().mode() & 0o111 != 0 {
            return fs::canonicalize(&candidate).map_err(|error| format!("{}: {}", candidate.display(), error));
        }
    }
    Err(format!("no ngspice on PATH {}", path.to_string_lossy()))
}

/// ngspice's own rule: `$SPICE_SCRIPTS/spinit`, else `$SPICE_LIB_DIR/scripts/spinit`, else
/// `scripts/spinit` under the data folder compiled into the binary. No other place is tried.
fn spinit_path(
    scripts: Option<&OsStr>,
    library: Option<&OsStr>,
    binary: &Path,
    bytes: &[u8],
) -> Result<PathBuf, String> {
    let folder = match (scripts, library) {
        (Some(scripts), _) => scripts.to_os_string(),
        (None, Some(library)) => [library, OsStr::new("/scripts")].into_iter().collect(),
        (None, None) => {
            let mut folder = data_folder(binary, bytes)?;
            folder.push("/scripts");
            folder
        }
    };

    // ngspice skips spinit without a word when SPICE_SCRIPTS is set but empty
    if folder.is_empty() {
        return Err("SPICE_SCRIPTS is empty, so ngspice reads no spinit".to_string());
    }
    Ok(PathBuf::from(folder).join("spinit"))
}

/// The data folder compiled into ngspice, found as the one string in the binary that is an
/// absolute path ending in `/share/ngspice`.
fn data_folder(binary: &Path, bytes: &[u8]) -> Result<OsString, String> {
    let tail = b"/share/ngspice\0";
    let mut found: Vec<&[u8]> = Vec::new();
    let mut start = 0;
    while let Some(offset) = bytes[start..].windows(tail.len()).position(|window| window == tail) {
        let end = start + offset + tail.len() - 1;
        let begin = bytes[..end].iter().rposition(|&byte| byte == 0).map_or(0, |zero| zero + 1);
        let text = &bytes[begin..end];
        if text.first() == Some(&b'/') && text.iter().all(|byte| byte.is_ascii_graphic()) && !found.contains(&text) {
            found.push(text);
        }
        start = end + 1;
    }
    match found.as_slice() {
        [folder] => Ok(OsStr::from_bytes(folder).to_os_string()),
        [] => Err(format!("{}: no data folder compiled in; set SPICE_LIB_DIR", binary.display())),
        _ => {
            Err(format!("{}: {} candidate data folders compiled in; set SPICE_LIB_DIR", binary.display(), found.len()))
        }
    }
}

fn version(binary: &Path) -> Result<String, String> {
    let output = Command::new(binary)
        .arg("-v")
        .stdin(Stdio::null())
        .output()
        .map_err(|error| format!("{}: cannot start ngspice: {}", binary.display(), error))?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    if !output.status.success() || text.trim().is_empty() {
        return Err(format!("{} -v exited with {} and printed `{}`", binary.display(), output.status, text.trim()));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("zone-drift-identity-{}-{}", name, std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    /// A folder holding a stand-in ngspice that prints only a version line, and a spinit.
    fn stand_in(name: &str) -> PathBuf {
        let folder = scratch(name);
        let binary = folder.join("ngspice");
        fs::write(&binary, "#!/bin/sh\necho 'ngspice-45 stand-in'\n").unwrap();
        fs::set_permissions(&binary, fs::Permissions::from_mode(0o755)).unwrap();
        fs::write(folder.join("spinit"), "* spinit\n").unwrap();
        folder
    }

    #[test]
    fn spiceinit_text_changes_only_its_own_digest() {
        let folder = stand_in("spiceinit");
        let found = |spiceinit: &str| {
            ngspice_with(Some(folder.as_os_str()), Some(folder.as_os_str()), None, spiceinit).unwrap()
        };
        let x = found("x");
        let y = found("y");
        fs::remove_dir_all(&folder).unwrap();
        assert_ne!(x.spiceinit, y.spiceinit);
        assert_eq!(Ngspice { spiceinit: y.spiceinit.clone(), ..x.clone() }, y);
        assert_eq!(x.spiceinit, sha256(b"x"));
    }

    #[test]
    fn path_without_ngspice_fails() {
        let empty = scratch("path");
        let error = ngspice_with(Some(empty.as_os_str()), None, None, "").unwrap_err();
        fs::remove_dir_all(&empty).unwrap();
        assert!(error.starts_with("no ngspice on PATH"), "{}", error);
    }

    #[test]
    fn spinit_that_cannot_be_found_fails() {
        let stand_in = stand_in("spinit_binary");
        let path = Some(stand_in.as_os_str());
        let empty = scratch("spinit");
        let error = ngspice_with(path, None, Some(empty.as_os_str()), "").unwrap_err();
        assert!(error.contains("scripts/spinit: cannot read the spinit"), "{}", error);
        let error = ngspice_with(path, Some(OsStr::new("")), None, "").unwrap_err();
        assert!(error.contains("SPICE_SCRIPTS is empty"), "{}", error);

        // SPICE_SCRIPTS wins over SPICE_LIB_DIR
        fs::write(empty.join("spinit"), "* spinit\n").unwrap();
        let found = ngspice_with(path, Some(empty.as_os_str()), Some(OsStr::new("/nokit")), "").unwrap();
        fs::remove_dir_all(&empty).unwrap();
        fs::remove_dir_all(&stand_in).unwrap();
        assert_eq!(found.spinit, sha256(b"* spinit\n"));
    }

    #[test]
    fn data_folder_is_exactly_one_string_of_the_binary() {
        let binary = Path::new("nokit");
        assert_eq!(
            data_folder(binary, b"\0/usr/bin\0/opt/tools/share/ngspice\0spinit\0").unwrap(),
            "/opt/tools/share/ngspice"
        );
        assert!(data_folder(binary, b"\0/usr/bin\0share/ngspice\0").is_err());
        assert!(data_folder(binary, b"\0/usr/share/ngspice\0/usr/local/share/ngspice\0").is_err());
    }
}
