use std::collections::HashSet;
use std::fs;
use std::path::{Component, Path, PathBuf};

use nom::branch::alt;
use nom::bytes::complete::{take_till, take_till1};
use nom::character::complete::{char, none_of, space0};
use nom::combinator::{eof, recognize};
use nom::multi::many0;
use nom::sequence::{delimited, pair, preceded, terminated};
use nom::IResult;
use rayon::prelude::*;

use crate::common::sha256;

/// One file of the model library, its path relative to the folder of the top file.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ModelFile {
    pub path: PathBuf,
    pub sha256: String,
}

#[derive(Debug, Clone, PartialEq, Eq)]
enum Reference {
    Include(String),
    Library(String),
}

/// A file still to be read, with the card that named it.
struct Visit {
    /// the path as ngspice opens it, with any `..` left to the kernel
    path: PathBuf,
    real: PathBuf,
    by_library: bool,
    named_at: Option<(PathBuf, usize)>,
}

struct Read {
    sha256: String,
    references: Vec<(usize, Reference)>,
}

/// Every file that any section of the library reaches through `.include`, `.inc` and
/// `.lib FILE SECTION`, the top file included, sorted by path.
pub fn library_files(top: &Path) -> Result<Vec<ModelFile>, String> {
    let real = fs::canonicalize(top)
        .map_err(|error| format!("{}: cannot read the model library: {}", top.display(), error))?;
    let base = real.parent().unwrap_or(Path::new("/")).to_path_buf();

    // the deck reaches the top file through .lib, so it is read from its real path
    let mut seen = HashSet::from([real.clone()]);
    let mut frontier = vec![Visit { path: real.clone(), real, by_library: true, named_at: None }];
    let mut files = Vec::new();
    while !frontier.is_empty() {
        let reads: Vec<Result<Read, String>> = frontier.par_iter().map(read).collect();
        let mut next = Vec::new();
        for (visit, result) in frontier.iter().zip(reads) {
            let read = result?;
            files.push(ModelFile { path: relative(&normal(&visit.path), &base), sha256: read.sha256 });

            // ngspice resolves the names in a .lib file from its real folder and those in an
            // included file from the folder that it was named in
            let folder = if visit.by_library { visit.real.parent() } else { visit.path.parent() };
            let folder = folder.unwrap_or(Path::new("/"));
            for (line, reference) in read.references {
                let (name, by_library) = match &reference {
                    Reference::Include(name) => (name, false),
                    Reference::Library(name) => (name, true),
                };
                let path = folder.join(name);
                let real = fs::canonicalize(&path).map_err(|error| {
                    format!("{}:{}: cannot find {} ({}): {}", visit.path.display(), line, name, path.display(), error)
                })?;
                if seen.insert(real.clone()) {
                    next.push(Visit { path, real, by_library, named_at: Some((visit.path.clone(), line)) });
                }
            }
        }
        frontier = next;
    }

    files.sort_by(|a, b| a.path.cmp(&b.path));
    Ok(files)
}

fn read(visit: &Visit) -> Result<Read, String> {
    let failed = |error: String| match &visit.named_at {
        Some((file, line)) => format!("{}:{}: cannot read {}: {}", file.display(), line, visit.path.display(), error),
        None => format!("{}: cannot read the model library: {}", visit.path.display(), error),
    };
    let bytes = fs::read(&visit.path).map_err(|error| failed(error.to_string()))?;
    let references = references(&String::from_utf8_lossy(&bytes), &visit.path)?;
    Ok(Read { sha256: sha256(&bytes), references })
}

/// File references of one model file, with the line that each card starts on.
fn references(text: &str, file: &Path) -> Result<Vec<(usize, Reference)>, String> {
    let mut found = Vec::new();
    let mut open: Option<(usize, String)> = None;
    let close = |open: Option<(usize, String)>, found: &mut Vec<(usize, Reference)>| -> Result<(), String> {
        if let Some((line, text)) = open {
            if let Some(reference) =
                card(&text).map_err(|reason| format!("{}:{}: {} in `{}`", file.display(), line, reason, text))?
            {
                found.push((line, reference));
            }
        }
        Ok(())
    };

    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim_start();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let line = strip_comment(line);
        if let Some(rest) = line.strip_prefix('+') {
            if let Some((_, text)) = open.as_mut() {
                text.push(' ');
                text.push_str(rest);
            }
            continue;
        }
        close(open.take(), &mut found)?;
        if is_reference_card(line) {
            open = Some((index + 1, line.to_string()));
        }
    }
    close(open, &mut found)?;
    Ok(found)
}

/// ngspice takes any card that begins with `.inc` or `.lib` for an include or a library card.
fn is_reference_card(line: &str) -> bool {
    let head = line.get(..4).unwrap_or("");
    head.eq_ignore_ascii_case(".inc") || head.eq_ignore_ascii_case(".lib")
}

/// Cuts an end-of-line comment where ngspice does: at `;`, at `//`, and at `$` after a
/// blank or a comma.
pub fn strip_comment(line: &str) -> &str {
    let bytes = line.as_bytes();
    let mut end = bytes.len();
    for index in 1..bytes.len() {
        let comment = match bytes[index] {
            b';' => true,
            b'/' => bytes[index - 1] == b'/',
            b'$' => matches!(bytes[index - 1], b' ' | b'\t' | b','),
            _ => false,
        };
        if comment {
            end = if bytes[index] == b'/' { index - 1 } else { index };
            break;
        }
    }
    line[..end].trim_end()
}

fn quoted(quote: char) -> impl FnMut(&str) -> IResult<&str, &str> {
    move |input| delimited(char(quote), take_till(move |c| c == quote), char(quote))(input)
}

fn name(input: &str) -> IResult<&str, &str> {
    alt((quoted('"'), quoted('\''), recognize(pair(none_of("\"'"), take_till(char::is_whitespace)))))(input)
}

fn words(input: &str) -> IResult<&str, (&str, Vec<&str>)> {
    terminated(pair(take_till1(char::is_whitespace), many0(preceded(space0, name))), pair(space0, eof))(input)
}

/// Reads one joined `.inc` or `.lib` card. A `.lib` card of one word opens a section and
/// names no file.
fn card(text: &str) -> Result<Option<Reference>, String> {
    let (_, (keyword, names)) = words(text).map_err(|_| "quote not closed".to_string())?;
    if names.iter().any(|name| name.is_empty()) {
        return Err("empty file name".to_string());
    }
    if keyword.get(..4).is_some_and(|head| head.eq_ignore_ascii_case(".inc")) {
        return match names.as_slice() {
            [name] => Ok(Some(Reference::Include(name.to_string()))),
            [] => Err("no file name".to_string()),
            _ => Err("more than one file name".to_string()),
        };
    }
    match names.as_slice() {
        [_section] => Ok(None),
        [file, _section] => Ok(Some(Reference::Library(file.to_string()))),
        [] => Err("no section or file name".to_string()),
        _ => Err("more than a file and a section name".to_string()),
    }
}

/// Removes `.` and folds `..` into the folder before it, without asking the file system.
fn normal(path: &Path) -> PathBuf {
    let mut result = PathBuf::new();
    for component in path.components() {
        match component {
            Component::CurDir => {}
            Component::ParentDir => {
                result.pop();
            }
            other => result.push(other),
        }
    }
    result
}

fn relative(path: &Path, base: &Path) -> PathBuf {
    let path: Vec<Component> = path.components().collect();
    let base: Vec<Component> = base.components().collect();
    let common = path.iter().zip(&base).take_while(|(a, b)| a == b).count();
    let mut result = PathBuf::new();
    for _ in common..base.len() {
        result.push("..");
    }
    for component in &path[common..] {
        result.push(component);
    }
    result
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cases() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/models")
    }

    fn paths(files: &[ModelFile]) -> Vec<String> {
        files.iter().map(|file| file.path.display().to_string()).collect()
    }

    fn copy_tree(from: &Path, to: &Path) {
        fs::create_dir_all(to).unwrap();
        for entry in fs::read_dir(from).unwrap() {
            let entry = entry.unwrap();
            let target = to.join(entry.file_name());
            if entry.file_type().unwrap().is_dir() {
                copy_tree(&entry.path(), &target);
            } else {
                fs::copy(entry.path(), &target).unwrap();
            }
        }
    }

    #[test]
    fn every_file_of_every_section_in_path_order() {
        let files = library_files(&cases().join("kit/top.lib")).unwrap();
        assert_eq!(
            paths(&files),
            [
                "../ref/device.spice",
                "common.spice",
                "nested/b_only.spice",
                "nested/corner.spice",
                "other.lib",
                "spare.spice",
                "top.lib",
            ]
        );
        assert!(files
            .iter()
            .all(|file| file.sha256.len() == 64
                && file.sha256.bytes().all(|byte| matches!(byte, b'0'..=b'9' | b'a'..=b'f'))));
    }

    #[test]
    fn one_byte_in_a_file_of_section_b_changes_its_digest_only() {
        let folder = std::env::temp_dir().join(format!("zone-drift-models-byte-{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        copy_tree(&cases(), &folder);
        let original = library_files(&cases().join("kit/top.lib")).unwrap();
        let moved = library_files(&folder.join("kit/top.lib")).unwrap();
        assert_eq!(moved, original);

        let changed = folder.join("kit/nested/b_only.spice");
        let mut bytes = fs::read(&changed).unwrap();
        let last = bytes.len() - 2;
        bytes[last] ^= 1;
        fs::write(&changed, bytes).unwrap();
        let after = library_files(&folder.join("kit/top.lib")).unwrap();
        fs::remove_dir_all(&folder).unwrap();

        assert_eq!(paths(&after), paths(&original));
        let differing: Vec<String> = after
            .iter()
            .zip(&original)
            .filter(|(a, b)| a.sha256 != b.sha256)
            .map(|(a, _)| a.path.display().to_string())
            .collect();
        assert_eq!(differing, ["nested/b_only.spice"]);
    }

    #[test]
    fn missing_include_names_the_referring_file_and_line() {
        let error = library_files(&cases().join("missing/top.lib")).unwrap_err();
        assert!(error.contains("missing/top.lib:4: cannot find absent.spice"), "{}", error);
    }

    #[test]
    fn garbled_include_fails() {
        let error = library_files(&cases().join("garbled/top.lib")).unwrap_err();
        assert!(error.contains("garbled/top.lib:3: quote not closed"), "{}", error);
    }

    #[test]
    fn missing_top_file_fails() {
        let error = library_files(&cases().join("nokit/top.lib")).unwrap_err();
        assert!(error.contains("nokit/top.lib: cannot read the model library"), "{}", error);
    }

    #[test]
    fn cycle_ends_with_each_file_once() {
        let files = library_files(&cases().join("cycle/one.spice")).unwrap();
        assert_eq!(paths(&files), ["one.spice", "two.spice"]);
    }

    #[test]
    fn quoted_bare_upper_case_and_continued_cards() {
        let text = "\
* comment .include never.spice
.include \"double quoted.spice\"
.INC 'single.spice' $ trailing comment
  .Include bare.spice ; another
.lib
* comment between a card and its continuation
+ far.lib
+ tt
.LIB section_header
.endl section_header
.lib \"near.lib\" ss // comment
";
        let found = references(text, Path::new("forms.lib")).unwrap();
        assert_eq!(
            found,
            [
                (2, Reference::Include("double quoted.spice".to_string())),
                (3, Reference::Include("single.spice".to_string())),
                (4, Reference::Include("bare.spice".to_string())),
                (5, Reference::Library("far.lib".to_string())),
                (11, Reference::Library("near.lib".to_string())),
            ]
        );
    }

    #[test]
    fn cards_without_a_file_or_with_extra_words_fail() {
        for (text, reason) in [
            (".include\n", "no file name"),
            (".include ; comment only\n", "no file name"),
            (".inc a.spice b.spice\n", "more than one file name"),
            (".include \"\"\n", "empty file name"),
            (".lib\n", "no section or file name"),
            (".lib a.lib tt ss\n", "more than a file and a section name"),
            (".lib 'a.lib tt\n", "quote not closed"),
        ] {
            let error = references(text, Path::new("bad.lib")).unwrap_err();
            assert!(error.starts_with(&format!("bad.lib:1: {}", reason)), "{}: {}", text, error);
        }
    }
}
