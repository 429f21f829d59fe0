use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;

use crate::drift::compare::{chain_of, compare, Cause, CHAIN};
use crate::drift::{chain, report};
use crate::record;

/// What a drift command compares and where it writes.
pub struct Request<'a> {
    pub base: &'a Path,
    pub new: &'a Path,
    pub build: &'a Path,
    /// folder of the reports
    pub out: &'a Path,
    pub workers: usize,
    pub expect: &'a report::Expect,
    /// pending rows of an options change
    pub rows: Option<&'a Path>,
}

/// Compares two runs on the base run's final index and writes build/report/drift-BASE-NEW.md and
/// .csv; fails where an expectation does not hold or an entry moved that no field explains.
pub fn drift(request: &Request, progress: &(dyn Fn(&str) + Sync)) -> Result<String, String> {
    let Request { base: base_path, new: new_path, build, out, workers, expect, rows } = *request;
    let base = record::read(base_path)?;
    let new = record::read(new_path)?;
    let pairing = chain::pairing(&base, &new)?;
    if pairing.cells.is_empty() {
        return Err(format!("runs {} and {} share no cell at every paired corner", base.run, new.run));
    }
    let old = chain::base_figures(&base, &pairing)?;

    let timer = crate::simulate::job::Timer::start();
    let newest =
        chain::take(&base, &new, &CHAIN, &pairing, build, workers, progress).map_err(|missed| match missed {
            chain::Missed::Gone(reason) => {
                format!("the new run's inputs cannot be taken on the base run's index: {}", reason)
            }
            chain::Missed::Failed(reason) => reason,
        })?;
    let taken = newest.figures;
    let path = chain_of(&old, &taken);
    let mut states = Vec::new();
    let mut lines = Vec::new();
    for steps in 1..path.len() {
        let switched = path[..steps].to_vec();
        match chain::take(&base, &new, &switched, &pairing, build, workers, progress) {
            Ok(state) => {
                lines.push(report::StateLine {
                    switched: switched.clone(),
                    outcome: format!("taken: {} points simulated, {} from the cache", state.simulated, state.stored),
                });
                states.push(Ok(state.figures));
            }
            Err(chain::Missed::Gone(reason)) => {
                lines.push(report::StateLine {
                    switched: switched.clone(),
                    outcome: format!("inputs gone: {}", reason),
                });
                states.push(Err(reason));
            }
            Err(chain::Missed::Failed(reason)) => return Err(reason),
        }
    }
    let corners: BTreeMap<String, String> =
        pairing.corners.iter().map(|&(b, n)| (base.corners[b].name.clone(), new.corners[n].name.clone())).collect();
    let compared = compare(&old, &taken, &corners, &states)?;

    let summary = report::Summary {
        base: &base,
        new: &new,
        taken: (newest.simulated, newest.stored),
        corners: corners.clone().into_iter().collect(),
        cells: pairing.cells.clone(),
        unpaired: pairing.unpaired.clone(),
        states: lines,
    };
    let stem = out.join(format!("drift-{}-{}", base.run, new.run));
    let write = |extension: &str, text: &str| {
        fs::create_dir_all(out).map_err(|error| format!("{}: {}", out.display(), error))?;
        let path = stem.with_extension(extension);
        fs::write(&path, text).map_err(|error| format!("{}: {}", path.display(), error))
    };
    write("md", &report::markdown(&summary, &compared))?;
    write("csv", &report::csv(&compared))?;
    if let Some(path) = rows {
        let text = report::option_rows(&base, &new, &compared)?;
        fs::write(path, text).map_err(|error| format!("{}: {}", path.display(), error))?;
    }

    let fields: BTreeSet<&str> = compared.iter().flat_map(|entry| entry.fields.iter().copied()).collect();
    let moved = compared.iter().filter(|entry| entry.change() != 0.0).count();
    let out_count = compared.iter().filter(|entry| entry.out_of_tolerance).count();
    let unattributed = compared.iter().filter(|entry| matches!(entry.cause, Cause::Unattributed(_))).count();
    let line = format!(
        "drift {} -> {}: new run on the base index with {} points simulated and {} from the cache; {} entries, {} moved, {} out of tolerance on {} arc edges and pin figures, {} unattributed; fields that differ: {}; {} chain states; {:.0} s; report {}.md",
        base.run,
        new.run,
        newest.simulated,
        newest.stored,
        compared.len(),
        moved,
        out_count,
        report::flagged(&compared).len(),
        unattributed,
        if fields.is_empty() {
            "none".to_string()
        } else {
            let decks = report::deck_inputs(&base, &new);
            fields
                .into_iter()
                .map(|field| match field {
                    "deck" if !decks.is_empty() => format!("deck ({})", decks.join(", ")),
                    other => other.to_string(),
                })
                .collect::<Vec<_>>()
                .join(", ")
        },
        path.len().saturating_sub(1),
        timer.seconds(),
        stem.display()
    );
    let failures = report::check(expect, &compared, &report::model_files(&base, &new))?;
    if !failures.is_empty() {
        return Err(format!("{}\n{}", line, failures.join("\n")));
    }
    Ok(line)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn missing_or_garbled_records_fail_before_any_run() {
        let folder = std::env::temp_dir().join(format!("zone-drift-drift-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let garbled = folder.join("garbled.json");
        fs::write(&garbled, "{\"run\": \"abc\"").unwrap();
        let quiet = |_: &str| {};
        let expect = report::Expect::default();
        let absent = folder.join("absent.json");
        let ask = |base: &Path, new: &Path| {
            drift(&Request { base, new, build: &folder, out: &folder, workers: 1, expect: &expect, rows: None }, &quiet)
        };
        let missing = ask(&absent, &garbled).unwrap_err();
        assert!(missing.contains("absent.json"), "{}", missing);
        let error = ask(&garbled, &garbled).unwrap_err();
        assert!(error.contains("not a run record"), "{}", error);
        let _ = fs::remove_dir_all(&folder);
    }
}
