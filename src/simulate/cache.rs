use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex};

use serde::{Deserialize, Serialize};

use crate::simulate::bench::Outcome;
use crate::simulate::job::{self, Job, Ran, Setup};
use crate::simulate::key::{self, Key, Shared};
use crate::simulate::pool::{Pool, Role, Store};
use crate::simulate::{identity, models, render, stop};

/// One stored point: its key, the digests of its key fields, and what ngspice gave.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Entry {
    /// how the values were read from ngspice's output; an entry of another version is simulated again
    pub version: u32,
    pub key: String,
    pub fields: [String; 5],
    pub template: String,
    pub label: String,
    /// index transition, load index, applied load and on-resistance of the point
    pub derived: BTreeMap<String, f64>,
    pub values: BTreeMap<String, f64>,
    pub failed: Vec<(String, String)>,
}

/// Version of the entries. It must change with every change to how a point's values are read
/// from ngspice's output, because the key covers only what ngspice reads.
pub const ENTRY_VERSION: u32 = 2;

/// Words of the failure of a closed cache that lacks a point.
pub const CLOSED: &str = "are not in the cache and cannot be simulated";

/// A point that a command took, simulated or stored, for its run record.
#[derive(Debug, Clone, PartialEq)]
pub struct Taken {
    pub cell: String,
    pub corner: String,
    pub entry: Entry,
}

/// Points by key under build/cache, shared by every job of one command.
pub struct Cache {
    folder: PathBuf,
    shared: Shared,
    /// keys that a job of this command is simulating now
    running: Mutex<BTreeSet<String>>,
    released: Condvar,
    sequence: AtomicU64,
    simulated: AtomicUsize,
    taken: AtomicUsize,
    garbled: AtomicUsize,
    log: Mutex<BTreeMap<(String, String, String), Taken>>,
    report: Box<dyn Fn(&str) + Sync>,
    /// why a point that the cache lacks cannot be simulated: the shared fields are those of a
    /// recorded run, and the machine no longer has its model library or ngspice
    closed: Option<String>,
}

/// The shared key fields of a setup: options, model library and ngspice.
pub fn shared_fields(setup: &Setup) -> Result<Shared, String> {
    let files = models::library_files(&setup.models)?;
    let mut models: String = files.iter().map(|file| format!("{} {}\n", file.path.display(), file.sha256)).collect();
    models.push_str(&include_line(setup.include_version()));
    let ngspice = identity::ngspice(job::SPICEINIT)?;
    Ok(Shared::new(
        job::options_text(setup),
        models,
        format!(
            "{}\nbinary {}\nspinit {}\nspiceinit {}\n",
            ngspice.version, ngspice.binary, ngspice.spinit, ngspice.spiceinit
        ),
    ))
}

/// The line that the generated include adds to the model field, the same at every corner
/// because the include itself is derived from the files above it.
pub fn include_line(version: Option<u32>) -> String {
    version.map_or(String::new(), |version| format!("{} {}\n", INCLUDE_NAME, version))
}

pub const INCLUDE_NAME: &str = "zone-drift-model-include";

fn entry_path(folder: &Path, key: &str) -> PathBuf {
    folder.join(&key[..2]).join(format!("{}.json", key))
}

impl Store for Cache {
    fn run(&self, pool: &Pool, job: Job, role: Role) -> Result<Ran, String> {
        Cache::run(self, pool, job, role)
    }
}

impl Cache {
    pub fn open(folder: &Path, shared: Shared, report: Box<dyn Fn(&str) + Sync>) -> Result<Cache, String> {
        let temporary = folder.join("tmp");
        fs::create_dir_all(&temporary).map_err(|error| format!("{}: {}", temporary.display(), error))?;

        // files of writers that died half way, named KEY.PID.SEQUENCE
        stop::clear_leftovers(&temporary, |name| name.split('.').nth(1).and_then(|pid| pid.parse().ok()));

        Ok(Cache {
            folder: folder.to_path_buf(),
            shared,
            running: Mutex::new(BTreeSet::new()),
            released: Condvar::new(),
            sequence: AtomicU64::new(0),
            simulated: AtomicUsize::new(0),
            taken: AtomicUsize::new(0),
            garbled: AtomicUsize::new(0),
            log: Mutex::new(BTreeMap::new()),
            report,
            closed: None,
        })
    }

    /// A cache that only reads: a point that it lacks fails with the reason given.
    pub fn closed(self, reason: String) -> Cache {
        Cache { closed: Some(reason), ..self }
    }

    pub fn shared(&self) -> &Shared {
        &self.shared
    }

    /// Points simulated, points taken from the cache, and entries found garbled.
    pub fn counts(&self) -> (usize, usize, usize) {
        (self.simulated.load(Ordering::SeqCst), self.taken.load(Ordering::SeqCst), self.garbled.load(Ordering::SeqCst))
    }

    /// Every point that this command took, by cell, corner and key.
    pub fn taken(&self) -> Vec<Taken> {
        self.log.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).values().cloned().collect()
    }

    /// The stored entry of a key. An entry that does not read back is reported and counts as missing.
    pub fn lookup(&self, key: &Key) -> Option<Entry> {
        let path = entry_path(&self.folder, &key.key);
        let text = match fs::read_to_string(&path) {
            Ok(text) => text,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => return None,
            Err(error) => {
                self.garbled(&path, &error.to_string());
                return None;
            }
        };
        match serde_json::from_str::<Entry>(&text) {
            Ok(entry) if entry.version != ENTRY_VERSION => {
                self.garbled(&path, &format!("entry version {}, the reader's is {}", entry.version, ENTRY_VERSION));
                None
            }
            Ok(entry) if entry.key == key.key && entry.fields == key.fields && entry.template == key.template => {
                Some(entry)
            }
            Ok(_) => {
                self.garbled(&path, "its key or key fields differ from its name");
                None
            }
            Err(error) => {
                self.garbled(&path, &error.to_string());
                None
            }
        }
    }

    fn garbled(&self, path: &Path, reason: &str) {
        self.garbled.fetch_add(1, Ordering::SeqCst);
        (self.report)(&format!("cache: {}: garbled ({}); simulated again", path.display(), reason));
    }

    /// Writes an entry under a temporary name and renames it into place, so that no reader
    /// ever sees half an entry.
    pub fn store(&self, entry: &Entry) -> Result<(), String> {
        let path = entry_path(&self.folder, &entry.key);
        let parent = path.parent().expect("an entry lies in a folder");
        fs::create_dir_all(parent).map_err(|error| format!("{}: {}", parent.display(), error))?;
        let temporary = self.folder.join("tmp").join(format!(
            "{}.{}.{}",
            entry.key,
            std::process::id(),
            self.sequence.fetch_add(1, Ordering::SeqCst)
        ));
        let text = serde_json::to_string(entry).map_err(|error| format!("{}: {}", entry.key, error))?;
        stop::replace(&path, &temporary, &text)
    }

    fn record(&self, job: &Job, entry: &Entry) {
        let taken = Taken { cell: job.driver.name.clone(), corner: job.corner.name.clone(), entry: entry.clone() };
        let place = (taken.cell.clone(), taken.corner.clone(), entry.key.clone());
        self.log.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).insert(place, taken);
    }

    fn lock(&self) -> std::sync::MutexGuard<'_, BTreeSet<String>> {
        self.running.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    /// Runs a job through the cache: stored points are taken, points with equal keys are
    /// simulated once in the whole command, and the rest run as one job of the pool.
    pub fn run(&self, pool: &Pool, job: Job, role: Role) -> Result<Ran, String> {
        let pins = key::pins_digest(job.templates, job.driver, job.levels)?;
        let mut keys = Vec::with_capacity(job.points.len());
        for (point, resistance) in job.points.iter().zip(&job.resistances) {
            keys.push(key::point_key(
                &self.shared,
                job.templates,
                job.driver,
                job.levels,
                job.corner,
                point,
                *resistance,
                &pins,
            )?);
        }
        let mut first: BTreeMap<&str, usize> = BTreeMap::new();
        for (index, key) in keys.iter().enumerate() {
            first.entry(key.key.as_str()).or_insert(index);
        }

        let mut found: BTreeMap<String, Entry> = BTreeMap::new();
        let mut wanted: Vec<usize> = first.values().copied().collect();
        wanted.sort_unstable();
        let mut ran = Ran::default();
        let mut fresh = BTreeSet::new();
        loop {
            for &index in &wanted {
                if let Some(entry) = self.lookup(&keys[index]) {
                    found.insert(entry.key.clone(), entry);
                }
            }
            wanted.retain(|&index| !found.contains_key(&keys[index].key));
            if wanted.is_empty() {
                break;
            }

            let (mine, others): (Vec<usize>, Vec<usize>) = {
                let mut running = self.lock();
                let (others, mine): (Vec<usize>, Vec<usize>) =
                    wanted.iter().partition(|&&index| running.contains(&keys[index].key));
                for &index in &mine {
                    running.insert(keys[index].key.clone());
                }
                (mine, others)
            };

            if !mine.is_empty() {
                let result = match &self.closed {
                    Some(reason) => Err(format!("{}: {} points {}: {}", job.label, mine.len(), CLOSED, reason)),
                    None => self.simulate(pool, &job, role, &keys, &mine),
                };
                {
                    let mut running = self.lock();
                    for &index in &mine {
                        running.remove(&keys[index].key);
                    }
                }
                self.released.notify_all();
                let (piece, entries) = result?;
                ran.add_cost(&piece);
                fresh.extend(mine.iter().copied());
                for entry in entries {
                    found.insert(entry.key.clone(), entry);
                }
            }

            if !others.is_empty() {
                let mut running = self.lock();
                while others.iter().any(|&index| running.contains(&keys[index].key)) {
                    running = self.released.wait(running).unwrap_or_else(|poisoned| poisoned.into_inner());
                }
            }
            wanted.retain(|&index| !found.contains_key(&keys[index].key));
        }

        for (point, key) in job.points.iter().zip(&keys) {
            let entry = &found[&key.key];
            if let (false, Some((name, message))) = (job.lenient, entry.failed.first()) {
                return Err(format!(
                    "{}: {}: measure {} failed where the point was simulated: {}",
                    job.label,
                    point.label(),
                    name,
                    message
                ));
            }
            self.record(&job, entry);
            ran.outcomes.push(Outcome { point: *point, values: entry.values.clone(), failed: entry.failed.clone() });
        }
        ran.fresh = (0..job.points.len()).map(|index| fresh.contains(&index)).collect();
        let taken = job.points.len() - ran.simulated;
        self.simulated.fetch_add(ran.simulated, Ordering::SeqCst);
        self.taken.fetch_add(taken, Ordering::SeqCst);
        if taken > 0 {
            pool.progress(&format!("{}: {} of {} points from the cache", job.label, taken, job.points.len()));
        }
        Ok(ran)
    }

    /// Simulates the points `chosen` of the job and stores each as soon as ngspice has finished it.
    fn simulate(
        &self,
        pool: &Pool,
        job: &Job,
        role: Role,
        keys: &[Key],
        chosen: &[usize],
    ) -> Result<(Ran, Vec<Entry>), String> {
        let entry = |index: usize, outcome: &Outcome| Entry {
            version: ENTRY_VERSION,
            key: keys[index].key.clone(),
            fields: keys[index].fields.clone(),
            template: keys[index].template.clone(),
            label: outcome.point.label(),
            derived: [
                ("transition", outcome.point.transition),
                ("load", outcome.point.load),
                ("applied", outcome.point.applied),
                ("resistance", job.resistances[index]),
                ("step", render::step_of(&outcome.point, job.resistances[index], job.levels)),
                ("pull", outcome.point.pull),
            ]
            .into_iter()
            .filter(|&(name, value)| name != "pull" || value > 0.0)
            .map(|(name, value)| (name.to_string(), value))
            .collect(),
            values: outcome.values.clone(),
            failed: outcome.failed.clone(),
        };
        let stored: Mutex<Vec<Option<Result<(), String>>>> = Mutex::new(vec![None; chosen.len()]);
        let finished = |piece_index: usize, outcome: &Outcome| {
            let result = self.store(&entry(chosen[piece_index], outcome));
            stored.lock().unwrap_or_else(|poisoned| poisoned.into_inner())[piece_index] = Some(result);
        };
        let piece = Job {
            label: job.label.clone(),
            folder: job.folder.clone(),
            setup: job.setup,
            templates: job.templates,
            corner: job.corner,
            driver: job.driver,
            levels: job.levels,
            points: chosen.iter().map(|&index| job.points[index]).collect(),
            resistances: chosen.iter().map(|&index| job.resistances[index]).collect(),
            lenient: job.lenient,
            finished: Some(&finished),
        };
        let ran = pool.simulate(piece, role)?;

        // a point whose own block did not check out early is stored from the whole output
        let stored = stored.into_inner().unwrap_or_else(|poisoned| poisoned.into_inner());
        let mut entries = Vec::with_capacity(chosen.len());
        for ((piece_index, outcome), early) in ran.outcomes.iter().enumerate().zip(stored) {
            let entry = entry(chosen[piece_index], outcome);
            match early {
                Some(Ok(())) => {}
                Some(Err(error)) => return Err(error),
                None => self.store(&entry)?,
            }
            entries.push(entry);
        }
        Ok((ran, entries))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("zone-drift-cache-{}-{}", name, std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        folder
    }

    fn entry(key: &Key) -> Entry {
        Entry {
            version: ENTRY_VERSION,
            key: key.key.clone(),
            fields: key.fields.clone(),
            template: key.template.clone(),
            label: "point".to_string(),
            derived: BTreeMap::new(),
            values: [("zd_delay".to_string(), 1e-10)].into_iter().collect(),
            failed: Vec::new(),
        }
    }

    #[test]
    fn lookup_takes_a_good_entry_and_reports_every_other_one() {
        let folder = scratch("lookup");
        let reports = std::sync::Arc::new(Mutex::new(Vec::new()));
        let sink = reports.clone();
        let cache = Cache::open(
            &folder,
            Shared::new(String::new(), String::new(), String::new()),
            Box::new(move |line: &str| sink.lock().unwrap().push(line.to_string())),
        )
        .unwrap();
        let key = key::key_of(["deck", "corner", "options", "models", "ngspice"]);
        let other = key::key_of(["other", "corner", "options", "models", "ngspice"]);
        assert_eq!(cache.lookup(&key), None);
        assert_eq!(cache.counts().2, 0);

        cache.store(&entry(&key)).unwrap();
        assert_eq!(cache.lookup(&key), Some(entry(&key)));
        assert!(fs::read_dir(folder.join("tmp")).unwrap().next().is_none());

        // an entry of another reader version, one filed under another key, and one cut short
        let path = entry_path(&folder, &key.key);
        for text in [
            serde_json::to_string(&Entry { version: ENTRY_VERSION + 1, ..entry(&key) }).unwrap(),
            serde_json::to_string(&entry(&other)).unwrap(),
            serde_json::to_string(&entry(&key)).unwrap()[..40].to_string(),
        ] {
            fs::write(&path, text).unwrap();
            assert_eq!(cache.lookup(&key), None);
        }
        assert_eq!(cache.counts().2, 3);
        let reports = reports.lock().unwrap();
        assert!(
            reports[0].contains(&format!("entry version {}, the reader's is {}", ENTRY_VERSION + 1, ENTRY_VERSION)),
            "{:?}",
            reports
        );
        assert!(reports[1].contains("its key or key fields differ from its name"), "{:?}", reports);
        assert!(reports.iter().all(|line| line.ends_with("simulated again")), "{:?}", reports);
        fs::remove_dir_all(&folder).unwrap();
    }
}
