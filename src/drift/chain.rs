use std::collections::BTreeMap;
use std::path::Path;

use crate::characterise::flow::{self, Frozen, Setting};
use crate::drift::compare::{figures, CellView, Figures};
use crate::record::{self, CellFiles, CornerRecord, Manifest};
use crate::simulate::bench::Levels;
use crate::simulate::cache::{self, Cache, CLOSED};
use crate::simulate::job::Setup;
use crate::simulate::key::Shared;
use crate::simulate::pool::Pool;

/// The cells and corners that two runs share: each new corner with its base corner, and the
/// cells that both runs hold at both.
pub struct Pairing {
    /// (base corner, new corner) by place in each record
    pub corners: Vec<(usize, usize)>,
    pub cells: Vec<String>,
    /// cells that one run holds and the other lacks
    pub unpaired: Vec<String>,
}

pub fn pairing(base: &Manifest, new: &Manifest) -> Result<Pairing, String> {
    let base_names: Vec<String> = base.corners.iter().map(|corner| corner.name.clone()).collect();
    let new_names: Vec<String> = new.corners.iter().map(|corner| corner.name.clone()).collect();
    let corners: Vec<(usize, usize)> =
        record::pair_corners(&base_names, &new_names)?.into_iter().enumerate().map(|(new, base)| (base, new)).collect();
    let held = |manifest: &Manifest, corner: usize, name: &str| {
        manifest.corners[corner].cells.iter().any(|cell| cell.name == name)
    };
    let mut names: Vec<String> =
        base.inputs.drivers.iter().chain(&new.inputs.drivers).map(|driver| driver.name.clone()).collect();
    names.sort();
    names.dedup();
    let (cells, mut unpaired): (Vec<String>, Vec<String>) =
        names.into_iter().partition(|name| corners.iter().all(|&(b, n)| held(base, b, name) && held(new, n, name)));

    // a gate's record holds no bench to rebuild, so its drift is not taken
    let mut gates: Vec<String> = [base, new]
        .iter()
        .flat_map(|manifest| manifest.corners.iter().flat_map(|corner| &corner.cells))
        .filter(|cell| cell.arcs.iter().any(|arc| arc.pin.is_some()))
        .map(|cell| format!("{} (a gate, whose drift is not built)", cell.name))
        .collect();
    gates.sort();
    gates.dedup();
    unpaired.extend(gates);
    Ok(Pairing { corners, cells, unpaired })
}

fn cell<'a>(corner: &'a CornerRecord, name: &str) -> Result<&'a CellFiles, String> {
    corner
        .cells
        .iter()
        .find(|cell| cell.name == name)
        .ok_or_else(|| format!("the record holds no {} at {}", name, corner.name))
}

/// The base run's own figures, on its final index.
pub fn base_figures(base: &Manifest, pairing: &Pairing) -> Result<Figures, String> {
    let mut views = Vec::new();
    for &(b, _) in &pairing.corners {
        let corner = &base.corners[b];
        for name in &pairing.cells {
            views.push(CellView {
                cell: cell(corner, name)?,
                corner: &corner.name,
                own_corner: &corner.name,
                slew_derate: corner.kit_header.slew_derate_from_library,
            });
        }
    }
    figures(&views, &base.points)
}

/// Why a state could not be taken: its inputs are gone from the machine, or a run failed.
#[derive(Debug, Clone, PartialEq)]
pub enum Missed {
    Gone(String),
    Failed(String),
}

/// Figures of a state, with the points it simulated and the points it took from the cache.
pub struct Taken {
    pub figures: Figures,
    pub simulated: usize,
    pub stored: usize,
}

/// Takes the state of the chain in which the fields `switched` come from the new run and the
/// rest from the base run, on the base run's final index, through the cache. Each cell and
/// corner measures its pins again, so that every derived value follows the state's inputs. The
/// shared key fields are the recorded ones, so points already taken come from the cache even
/// where the machine has changed since; a point that must be simulated needs the machine's
/// model library and ngspice to be the recorded ones.
pub fn take(
    base: &Manifest,
    new: &Manifest,
    switched: &[&str],
    pairing: &Pairing,
    build: &Path,
    workers: usize,
    progress: &(dyn Fn(&str) + Sync),
) -> Result<Taken, Missed> {
    let from = |field: &str| if switched.contains(&field) { new } else { base };
    let failed = |message: String| Missed::Failed(message);
    let (options, models, ngspice, deck) = (from("options"), from("models"), from("ngspice"), from("deck"));

    let recorded = Shared::new(options.options.clone(), record::models_text(&models.models), ngspice.ngspice.clone());
    // the recorded model field tells whether the run loaded the whole library or the include
    let (library, options_list) = (models.inputs.models.clone(), options.inputs.options.clone());
    let setup = if models.models.iter().any(|file| file.path.as_os_str() == cache::INCLUDE_NAME) {
        let netlists = deck.inputs.drivers.iter().map(|driver| driver.subcircuit.clone()).collect();
        Setup::reduced(library, options_list, build, netlists)
    } else {
        Setup::full(library, options_list)
    };
    let closed = match cache::shared_fields(&setup) {
        Err(error) => Some(format!("the model library of run {} cannot be read: {}", models.run, error)),
        Ok(installed) => installed_differs(&installed, &recorded, options, models, ngspice),
    };
    let mut cache =
        Cache::open(&build.join("cache"), recorded, Box::new(|line: &str| eprintln!("{}", line))).map_err(failed)?;
    if let Some(reason) = closed {
        cache = cache.closed(reason);
    }
    let pool = Pool::new(workers, progress).map_err(failed)?.with_cache(&cache);
    let templates = deck.inputs.templates.templates();
    let setting = Setting { pool: &pool, build, setup, templates: &templates };

    let mut tasks = Vec::new();
    for &(b, n) in &pairing.corners {
        let corner = if switched.contains(&"corner") { &new.corners[n] } else { &base.corners[b] };
        let deck_corner = if switched.contains(&"deck") { &new.corners[n] } else { &base.corners[b] };
        for name in &pairing.cells {
            let driver = deck
                .inputs
                .drivers
                .iter()
                .find(|driver| &driver.name == name)
                .ok_or_else(|| failed(format!("run {} has no driver {}", deck.run, name)))?;
            let index = cell(&base.corners[b], name).map_err(failed)?.arcs.clone();
            tasks.push((b, corner, deck_corner, driver, index));
        }
    }

    let results: Vec<Result<Done, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = tasks
            .iter()
            .map(|(b, corner, deck_corner, driver, index)| {
                let setting = &setting;
                scope.spawn(move || {
                    let bench_driver = driver.driver()?;
                    let levels = Levels {
                        vdd: corner.vdd,
                        header: deck_corner.kit_header.clone(),
                        change: deck.inputs.change_pct / 100.0,
                    };
                    let frozen = Frozen::Index(index.clone());
                    let run = flow::characterise_frozen(
                        setting,
                        &bench_driver,
                        &corner.corner(),
                        &levels,
                        deck.inputs.pull_ratio,
                        &frozen,
                    )
                    .map_err(|error| format!("{} {}: {}", driver.name, corner.name, error))?;
                    Ok(Done {
                        base_corner: *b,
                        corner: corner.name.clone(),
                        cell: driver.name.clone(),
                        slew_derate: deck_corner.kit_header.slew_derate_from_library,
                        run,
                    })
                })
            })
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().unwrap_or_else(|_| Err("a chain thread panicked".to_string())))
            .collect()
    });

    let mut done = Vec::new();
    let mut errors = Vec::new();
    for result in results {
        match result {
            Ok(found) => done.push(found),
            Err(error) => errors.push(error),
        }
    }
    if !errors.is_empty() {
        let message = errors.join("\n");
        return Err(if message.contains(CLOSED) { Missed::Gone(message) } else { Missed::Failed(message) });
    }

    let records: Vec<CellFiles> = done.iter().map(|done| record::frozen_cell(&done.cell, &done.run)).collect();
    let views: Vec<CellView> = done
        .iter()
        .zip(&records)
        .map(|(done, record)| CellView {
            cell: record,
            corner: &base.corners[done.base_corner].name,
            own_corner: &done.corner,
            slew_derate: done.slew_derate,
        })
        .collect();
    let points: Vec<record::PointRecord> = cache.taken().into_iter().map(record::point_record).collect();
    let (simulated, stored, _) = cache.counts();
    Ok(Taken { figures: figures(&views, &points).map_err(failed)?, simulated, stored })
}

/// A cell and corner of a state, with the base corner it stands for.
struct Done {
    base_corner: usize,
    corner: String,
    cell: String,
    slew_derate: f64,
    run: flow::FrozenRun,
}

/// Why the machine cannot simulate for the recorded fields, or none where it can.
fn installed_differs(
    installed: &Shared,
    recorded: &Shared,
    options: &Manifest,
    models: &Manifest,
    ngspice: &Manifest,
) -> Option<String> {
    if installed.ngspice != recorded.ngspice {
        return Some(format!("the ngspice on PATH is not the one of run {}", ngspice.run));
    }
    if installed.options != recorded.options {
        return Some(format!("the options of run {} no longer give its option text", options.run));
    }
    if installed.models != recorded.models {
        let now: BTreeMap<&str, &str> = installed.models.lines().filter_map(|line| line.rsplit_once(' ')).collect();
        let then: BTreeMap<&str, &str> = recorded.models.lines().filter_map(|line| line.rsplit_once(' ')).collect();
        if let (Some(now), Some(then)) = (now.get(cache::INCLUDE_NAME), then.get(cache::INCLUDE_NAME)) {
            if now != then {
                return Some(format!(
                    "run {} loaded its models through version {} of the model include, and this zone-drift has version {}",
                    models.run, then, now
                ));
            }
        }
        let changed: Vec<&str> = then
            .keys()
            .chain(now.keys())
            .copied()
            .filter(|path| now.get(path) != then.get(path))
            .collect::<std::collections::BTreeSet<_>>()
            .into_iter()
            .collect();
        return Some(format!(
            "model library {} changed since run {}: {}",
            models.inputs.models.display(),
            models.run,
            changed.join(", ")
        ));
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    fn record(run: &str) -> Manifest {
        serde_json::from_str(&format!(
            "{{\"run\":\"{}\",\"spec\":\"s.toml\",\"set\":\"drift\",\"grid\":\"refined\",\"inputs\":{{\"options\":[],\"models\":\"m/sky130.lib.spice\",\"pull_ratio\":25.0,\"change_pct\":10.0,\"templates\":{{\"bench\":\"\",\"combinational\":\"\",\"three_state_enable\":\"\",\"three_state_disable\":\"\",\"pin_capacitance\":\"\",\"z_capacitance\":\"\",\"resistance\":\"\"}},\"drivers\":[]}},\"options\":\"\",\"ngspice\":\"\",\"models\":[],\"corners\":[],\"points\":[]}}",
            run
        ))
        .unwrap()
    }

    /// A run of one corner holding a driver and a gate, whose record names the driver alone.
    fn with_gate(run: &str) -> Manifest {
        let mut manifest = record(run);
        let arc = |pin: Option<&str>| crate::characterise::flow::ArcIndex {
            kind: "combinational".to_string(),
            pin: pin.map(str::to_string),
            edge: "rise".to_string(),
            index_1: vec![1e-11],
            index_2: vec![1e-15],
        };
        let cell = |name: &str, pin: Option<&str>| CellFiles {
            name: name.to_string(),
            lib: None,
            templates: None,
            pins: Default::default(),
            arcs: vec![arc(pin)],
            cost: Default::default(),
            left_out: Vec::new(),
        };
        manifest.corners.push(CornerRecord {
            name: "tt_025C_1v80".to_string(),
            section: "tt".to_string(),
            temp: 25.0,
            vdd: 1.8,
            header: "kit.lib".into(),
            kit_header: crate::common::sky130_header(),
            head: crate::record::File { path: "head".into(), sha256: String::new() },
            cells: vec![cell("drv", None), cell("nand", Some("A"))],
        });
        let driver = crate::record::DriverRecord::of(&crate::simulate::bench::test_driver(), Path::new("drv.spice"));
        manifest.inputs.drivers.push(crate::record::DriverRecord { name: "drv".to_string(), ..driver });
        manifest
    }

    #[test]
    fn a_gate_is_listed_as_not_compared_and_the_driver_is_paired() {
        let pairing = pairing(&with_gate("base"), &with_gate("new")).unwrap();
        assert_eq!(pairing.cells, vec!["drv".to_string()]);
        assert_eq!(pairing.unpaired, vec!["nand (a gate, whose drift is not built)".to_string()]);
        let mut plain = with_gate("plain");
        plain.corners[0].cells.pop();
        let pairing = pairing_of(&plain);
        assert!(pairing.unpaired.is_empty(), "{:?}", pairing.unpaired);
    }

    fn pairing_of(manifest: &Manifest) -> Pairing {
        pairing(manifest, manifest).unwrap()
    }

    #[test]
    fn the_machine_must_have_the_recorded_library_and_ngspice() {
        let recorded = Shared::new(
            "o".to_string(),
            "sky130.lib.spice 11\ncontinuous/parameters_fet_tt.spice 22\n".to_string(),
            "ngspice-45 a".to_string(),
        );
        let (options, models, ngspice) = (record("opt"), record("mod"), record("ngs"));
        assert_eq!(installed_differs(&recorded, &recorded, &options, &models, &ngspice), None);
        let edited = Shared::new(
            "o".to_string(),
            "sky130.lib.spice 11\ncontinuous/parameters_fet_tt.spice 33\n".to_string(),
            "ngspice-45 a".to_string(),
        );
        let reason = installed_differs(&edited, &recorded, &options, &models, &ngspice).unwrap();
        assert!(
            reason.contains("changed since run mod: continuous/parameters_fet_tt.spice")
                && !reason.contains("sky130.lib.spice,"),
            "{}",
            reason
        );
        let other = Shared::new("o".to_string(), recorded.models.clone(), "ngspice-44".to_string());
        assert!(installed_differs(&other, &recorded, &options, &models, &ngspice)
            .unwrap()
            .contains("not the one of run ngs"));
    }

    #[test]
    fn another_include_version_is_named_with_both_versions() {
        let files = "sky130.lib.spice 11\n";
        let with = |version: u32| {
            Shared::new("o".to_string(), format!("{}{} {}\n", files, cache::INCLUDE_NAME, version), "n".to_string())
        };
        let (options, models, ngspice) = (record("opt"), record("mod"), record("ngs"));
        assert_eq!(installed_differs(&with(1), &with(1), &options, &models, &ngspice), None);
        for (now, then) in [(2, 1), (1, 2)] {
            let reason = installed_differs(&with(now), &with(then), &options, &models, &ngspice).unwrap();
            assert!(
                reason.contains(&format!("run mod loaded its models through version {then} of the model include"))
                    && reason.contains(&format!("this zone-drift has version {now}")),
                "{reason}"
            );
        }

        // a record of the whole library against an include is a model change
        let whole = Shared::new("o".to_string(), files.to_string(), "n".to_string());
        let reason = installed_differs(&with(1), &whole, &options, &models, &ngspice).unwrap();
        assert!(reason.contains(cache::INCLUDE_NAME), "{reason}");
    }
}
