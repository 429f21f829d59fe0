use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::characterise::flow::{ArcIndex, FrozenRun};
use crate::characterise::report::{self, Cost, Supplied};
use crate::common::{sha256, Corner, KitHeader, Level};
use crate::liberty::writer;
use crate::netlist;
use crate::simulate::bench::{Driver, Pins};
use crate::simulate::cache::Taken;
use crate::simulate::deck::{Templates, SHIPPED};
use crate::simulate::key::{Shared, FIELDS};
use crate::simulate::stop;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct File {
    pub path: PathBuf,
    pub sha256: String,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellFiles {
    pub name: String,
    /// fragment and templates; a frozen run writes none
    pub lib: Option<File>,
    pub templates: Option<File>,
    /// pin capacitances (F) and on-resistances (ohm) by name, see `PIN_FIGURES`
    pub pins: BTreeMap<String, f64>,
    pub arcs: Vec<ArcIndex>,
    #[serde(default)]
    pub cost: Cost,
    /// arc edges left out of the fragment, one line each
    #[serde(default)]
    pub left_out: Vec<String>,
}

/// Names of the figures of the pins job in a cell record.
pub const PIN_FIGURES: [&str; 8] = [
    "input_rise",
    "input_fall",
    "enable_rise",
    "enable_fall",
    "z_rise",
    "z_fall",
    "resistance_rise",
    "resistance_fall",
];

/// Figures of the pins job by the names of a cell record.
pub fn pin_figures(pins: &Pins) -> BTreeMap<String, f64> {
    let values = [
        pins.input.rise,
        pins.input.fall,
        pins.enable.rise,
        pins.enable.fall,
        pins.z.rise,
        pins.z.fall,
        pins.resistance.rise,
        pins.resistance.fall,
    ];
    PIN_FIGURES.iter().map(|name| name.to_string()).zip(values).collect()
}

/// The cell record of a frozen run, which holds no library fragment.
/// A gate's pin figures: each input's capacitance and the on-resistance of its bench.
pub fn input_figures(inputs: &[(String, Pins)]) -> BTreeMap<String, f64> {
    let mut figures = BTreeMap::new();
    for (pin, pins) in inputs {
        for (what, pair) in [("capacitance", pins.input), ("resistance", pins.resistance)] {
            figures.insert(format!("{}_{}_rise", pin, what), pair.rise);
            figures.insert(format!("{}_{}_fall", pin, what), pair.fall);
        }
    }
    figures
}

pub fn frozen_cell(name: &str, run: &FrozenRun) -> CellFiles {
    CellFiles {
        name: name.to_string(),
        lib: None,
        templates: None,
        pins: pin_figures(&run.pins),
        arcs: run.index.clone(),
        cost: Cost::default(),
        left_out: Vec::new(),
    }
}

/// Deck templates of a run, so that a drift chain can render its decks again.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TemplateTexts {
    pub bench: String,
    pub combinational: String,
    pub three_state_enable: String,
    pub three_state_disable: String,
    pub pin_capacitance: String,
    pub z_capacitance: String,
    pub resistance: String,
}

impl TemplateTexts {
    pub fn of(templates: &Templates) -> TemplateTexts {
        TemplateTexts {
            bench: templates.bench.to_string(),
            combinational: templates.combinational.to_string(),
            three_state_enable: templates.three_state_enable.to_string(),
            three_state_disable: templates.three_state_disable.to_string(),
            pin_capacitance: templates.pin_capacitance.to_string(),
            z_capacitance: templates.z_capacitance.to_string(),
            resistance: templates.resistance.to_string(),
        }
    }

    /// The texts as templates that a job renders. The shipped templates are taken where the
    /// texts are theirs; other texts are leaked, which a command does once for each run it reads.
    pub fn templates(&self) -> Templates {
        if *self == TemplateTexts::of(&SHIPPED) {
            return SHIPPED;
        }
        let leak = |text: &String| -> &'static str { Box::leak(text.clone().into_boxed_str()) };
        Templates {
            bench: leak(&self.bench),
            combinational: leak(&self.combinational),
            three_state_enable: leak(&self.three_state_enable),
            three_state_disable: leak(&self.three_state_disable),
            pin_capacitance: leak(&self.pin_capacitance),
            z_capacitance: leak(&self.z_capacitance),
            resistance: leak(&self.resistance),
        }
    }
}

/// A driver as the bench sees it, with its subcircuit text.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DriverRecord {
    pub name: String,
    pub input: String,
    pub enable: String,
    /// high or low
    pub enable_level: String,
    pub inverting: bool,
    pub netlist: PathBuf,
    pub subcircuit: String,
}

impl DriverRecord {
    pub fn of(driver: &Driver, netlist: &Path) -> DriverRecord {
        DriverRecord {
            name: driver.name.clone(),
            input: driver.input.clone(),
            enable: driver.enable.clone(),
            enable_level: match driver.enable_level {
                Level::High => "high",
                Level::Low => "low",
            }
            .to_string(),
            inverting: driver.inverting,
            netlist: netlist.to_path_buf(),
            subcircuit: driver.subcircuit.text.clone(),
        }
    }

    pub fn driver(&self) -> Result<Driver, String> {
        let enable_level = match self.enable_level.as_str() {
            "high" => Level::High,
            "low" => Level::Low,
            other => return Err(format!("driver {}: enable level {} is neither high nor low", self.name, other)),
        };
        Ok(Driver {
            name: self.name.clone(),
            input: self.input.clone(),
            enable: self.enable.clone(),
            enable_level,
            inverting: self.inverting,
            subcircuit: netlist::subcircuit(&self.subcircuit, &self.name, &self.netlist)?,
            gate: None,
        })
    }
}

/// What rebuilds the decks of a run, apart from the corners: options, model library, disable
/// bench, templates and drivers.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Inputs {
    pub options: Vec<String>,
    /// top file of the model library
    pub models: PathBuf,
    pub pull_ratio: f64,
    pub change_pct: f64,
    pub templates: TemplateTexts,
    pub drivers: Vec<DriverRecord>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornerRecord {
    pub name: String,
    pub section: String,
    pub temp: f64,
    pub vdd: f64,
    /// kit Liberty whose header the corner took
    pub header: PathBuf,
    /// thresholds, slew derate and units of that header
    pub kit_header: KitHeader,
    /// library head of the corner's fragments
    pub head: File,
    pub cells: Vec<CellFiles>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PointRecord {
    pub cell: String,
    pub corner: String,
    pub label: String,
    pub key: String,
    /// digest of each key field by name
    pub fields: BTreeMap<String, String>,
    /// digest of the deck text before the derived values are filled in
    pub template: String,
    /// transition, load index, applied load, on-resistance, step and, for a disable point, pull
    pub derived: BTreeMap<String, f64>,
    pub values: BTreeMap<String, f64>,
    pub failed: Vec<(String, String)>,
}

/// What one run took and wrote: enough to merge its libraries and to compare it with another run.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Manifest {
    pub run: String,
    pub spec: PathBuf,
    pub set: String,
    /// `refined`, `frozen` (the start grid) or `index RUN` (the final index of that run)
    pub grid: String,
    pub inputs: Inputs,
    pub options: String,
    pub ngspice: String,
    pub models: Vec<File>,
    pub corners: Vec<CornerRecord>,
    pub points: Vec<PointRecord>,
}

pub fn point_record(taken: Taken) -> PointRecord {
    PointRecord {
        cell: taken.cell,
        corner: taken.corner,
        label: taken.entry.label,
        key: taken.entry.key,
        fields: FIELDS.iter().map(|name| name.to_string()).zip(taken.entry.fields).collect(),
        template: taken.entry.template,
        derived: taken.entry.derived,
        values: taken.entry.values,
        failed: taken.entry.failed,
    }
}

/// The model field's text of a record: each file's path and digest, as the cache writes it.
pub fn models_text(files: &[File]) -> String {
    files.iter().map(|file| format!("{} {}\n", file.path.display(), file.sha256)).collect()
}

/// First 12 hex digits of the digest of the sorted point keys.
pub fn run_name(keys: &[&str]) -> String {
    let mut sorted: Vec<&str> = keys.to_vec();
    sorted.sort_unstable();
    sorted.dedup();
    sha256(sorted.join("\n").as_bytes())[..12].to_string()
}

pub fn corner_record(
    corner: &Corner,
    header: &Path,
    kit_header: &KitHeader,
    head: File,
    cells: Vec<CellFiles>,
) -> CornerRecord {
    CornerRecord {
        name: corner.name.clone(),
        section: corner.process.clone(),
        temp: corner.temp,
        vdd: corner.vdd,
        header: header.to_path_buf(),
        kit_header: kit_header.clone(),
        head,
        cells,
    }
}

impl CornerRecord {
    pub fn corner(&self) -> Corner {
        Corner { name: self.name.clone(), process: self.section.clone(), temp: self.temp, vdd: self.vdd }
    }
}

pub fn manifest(
    spec: &Path,
    set: &str,
    grid: &str,
    inputs: Inputs,
    shared: &Shared,
    corners: Vec<CornerRecord>,
    taken: Vec<Taken>,
) -> Result<Manifest, String> {
    let mut models = Vec::new();
    for line in shared.models.lines() {
        let (path, sha256) =
            line.rsplit_once(' ').ok_or_else(|| format!("model digest line without a digest: {}", line))?;
        models.push(File { path: PathBuf::from(path), sha256: sha256.to_string() });
    }
    let points: Vec<PointRecord> = taken.into_iter().map(point_record).collect();
    let keys: Vec<&str> = points.iter().map(|point| point.key.as_str()).collect();
    Ok(Manifest {
        run: run_name(&keys),
        spec: spec.to_path_buf(),
        set: set.to_string(),
        grid: grid.to_string(),
        inputs,
        options: shared.options.clone(),
        ngspice: shared.ngspice.clone(),
        models,
        corners,
        points,
    })
}

/// The base corner of each new corner: the one of the same name, else the one at the same place
/// among those that no name matched. The counts must agree.
pub fn pair_corners(base: &[String], new: &[String]) -> Result<Vec<usize>, String> {
    if base.len() != new.len() {
        return Err(format!(
            "{} corners ({}) cannot be paired with {} ({})",
            new.len(),
            new.join(", "),
            base.len(),
            base.join(", ")
        ));
    }
    let named: Vec<Option<usize>> = new.iter().map(|name| base.iter().position(|other| other == name)).collect();
    let taken = named.clone();
    let mut free = (0..base.len()).filter(|index| !taken.contains(&Some(*index)));
    Ok(named
        .into_iter()
        .map(|found| {
            found.unwrap_or_else(|| free.next().expect("equal counts leave a free corner for each unnamed one"))
        })
        .collect())
}

/// Writes build/runs/RUN/manifest.json and build/runs/SET.last, which names the run.
pub fn write(build: &Path, manifest: &mut Manifest) -> Result<PathBuf, String> {
    let folder = build.join("runs").join(&manifest.run);
    carry_cost(manifest, &folder.join("manifest.json"));
    fs::create_dir_all(&folder).map_err(|error| format!("{}: {}", folder.display(), error))?;
    let path = folder.join("manifest.json");
    let text = serde_json::to_string(manifest).map_err(|error| format!("{}: {}", path.display(), error))?;
    replace(&path, &(text + "\n"))?;
    replace(&build.join("runs").join(format!("{}.last", manifest.set)), &format!("{}\n", manifest.run))?;
    Ok(path)
}

/// A cell and corner that this run took whole from the cache keeps the cost of the earlier record
/// of the same run, which simulated its points; a record that cannot be read carries nothing.
fn carry_cost(manifest: &mut Manifest, earlier: &Path) {
    let Ok(earlier) = read(earlier) else {
        return;
    };
    for corner in &mut manifest.corners {
        let Some(before) = earlier.corners.iter().find(|other| other.name == corner.name) else {
            continue;
        };
        for cell in corner.cells.iter_mut().filter(|cell| cell.cost.simulated == 0) {
            if let Some(old) = before.cells.iter().find(|old| old.name == cell.name && old.cost.simulated > 0) {
                cell.cost = Cost { carried: true, ..old.cost.clone() };
            }
        }
    }
}

/// Writes a file under a temporary name beside it and renames it into place, unless a stop has begun.
fn replace(path: &Path, text: &str) -> Result<(), String> {
    stop::replace(path, &path.with_extension(format!("tmp{}", std::process::id())), text)
}

pub fn read(path: &Path) -> Result<Manifest, String> {
    let text = fs::read_to_string(path).map_err(|error| format!("{}: {}", path.display(), error))?;
    serde_json::from_str(&text).map_err(|error| format!("{}: not a run record: {}", path.display(), error))
}

/// The text of a file that a record names, which must still have the digest recorded.
fn recorded(file: &File) -> Result<String, String> {
    let text = fs::read_to_string(&file.path).map_err(|error| format!("{}: {}", file.path.display(), error))?;
    if sha256(text.as_bytes()) != file.sha256 {
        return Err(format!("{}: changed since its run wrote it", file.path.display()));
    }
    Ok(text)
}

/// One library per corner from the fragments that the records name. A later record replaces
/// the head of a corner and the fragment of a cell at that corner; cells are written by name.
pub fn merge(manifests: &[Manifest], set: &str, build: &Path) -> Result<Vec<PathBuf>, String> {
    if manifests.is_empty() {
        return Err("no run record to merge".to_string());
    }
    if let Some(other) = manifests.iter().find(|manifest| manifest.set != set) {
        return Err(format!("run {} is of set {}, not {}", other.run, other.set, set));
    }

    let mut heads: BTreeMap<&str, &File> = BTreeMap::new();
    let mut cells: BTreeMap<&str, BTreeMap<&str, (&CellFiles, &Manifest)>> = BTreeMap::new();
    for manifest in manifests {
        for corner in &manifest.corners {
            heads.insert(&corner.name, &corner.head);
            let corner_cells = cells.entry(&corner.name).or_default();
            for cell in &corner.cells {
                corner_cells.insert(&cell.name, (cell, manifest));
            }
        }
    }

    // libraries of corners that no record names are left from another spec
    let folder = build.join("lib").join(set);
    if let Ok(listing) = fs::read_dir(&folder) {
        for entry in listing.flatten() {
            let name = entry.file_name().to_string_lossy().into_owned();
            if entry.path().is_dir() && !heads.contains_key(name.as_str()) {
                stop::guarded(|| {
                    fs::remove_dir_all(entry.path()).map_err(|error| format!("{}: {}", entry.path().display(), error))
                })?;
            }
        }
    }

    let mut written = Vec::new();
    for (corner, head) in heads {
        let mut templates = Vec::new();
        let mut fragments = Vec::new();
        let mut left_out = Vec::new();
        for (cell, _) in cells[corner].values() {
            let (Some(lib), Some(cell_templates)) = (&cell.lib, &cell.templates) else {
                return Err(format!(
                    "{} at {}: its run wrote no library fragment, because it ran on a frozen grid",
                    cell.name, corner
                ));
            };
            templates.extend(recorded(cell_templates)?.lines().map(str::to_string));
            fragments.push(recorded(lib)?);
            left_out.extend(cell.left_out.iter().cloned());
        }
        let text = writer::merge(&recorded(head)?, &templates, &left_out, &fragments);
        let path = folder.join(corner).join(format!("zone_drift_{}_{}.lib", set, corner));
        let parent = path.parent().expect("a library lies in a folder");
        stop::guarded(|| fs::create_dir_all(parent).map_err(|error| format!("{}: {}", parent.display(), error)))?;
        replace(&path, &text)?;
        written.push(path);
    }

    let supplied: Vec<Supplied> = cells
        .iter()
        .flat_map(|(corner, corner_cells)| {
            corner_cells.values().map(|(cell, manifest)| Supplied {
                corner: corner.to_string(),
                cell: cell.name.clone(),
                run: manifest.run.clone(),
                spec: manifest.spec.clone(),
                cost: cell.cost.clone(),
                left_out: cell.left_out.clone(),
            })
        })
        .collect();
    replace(&folder.join("report.md"), &report::merged_report(set, &written, &supplied))?;
    Ok(written)
}

/// The cost of each cell and corner of a run that simulated every point itself: points by what
/// they were for, ngspice processes, CPU seconds of loading against the points, and core-seconds.
pub fn bench_table(manifest: &Manifest) -> Result<String, String> {
    let mut rows = Vec::new();
    for corner in &manifest.corners {
        for cell in &corner.cells {
            let cost = &cell.cost;
            let roles = cost.pins + cost.grid + cost.probes + cost.direct;
            if cost.carried || cost.simulated == 0 || roles != cost.simulated {
                return Err(format!(
                    "run {}: {} {} simulated {} of its points here ({} by role{}), and the bench needs a run that simulated all of them; make bench starts from an empty cache",
                    manifest.run,
                    cell.name,
                    corner.name,
                    cost.simulated,
                    roles,
                    if cost.carried { ", figures carried from an earlier run" } else { "" }
                ));
            }
            if !(cost.load_seconds >= 0.0 && cost.load_seconds <= cost.core_seconds) {
                return Err(format!(
                    "run {}: {} {}: {} load seconds against {} core-seconds",
                    manifest.run, cell.name, corner.name, cost.load_seconds, cost.core_seconds
                ));
            }
            rows.push((cell.name.as_str(), corner.name.as_str(), cost));
        }
    }
    if rows.is_empty() {
        return Err(format!("run {}: no cell and corner", manifest.run));
    }

    let mut text =
        format!("Cost of run {} ({}), one row per cell and corner\n\n", manifest.run, manifest.spec.display());
    text.push_str(
        "| cell | corner | pins | grid | probes | direct-run | processes | load CPU s | point CPU s | core-seconds |\n",
    );
    text.push_str("| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |\n");
    let line = |cell: &str, corner: &str, cost: &Cost| {
        format!(
            "| {} | {} | {} | {} | {} | {} | {} | {:.1} | {:.1} | {:.1} |\n",
            cell,
            corner,
            cost.pins,
            cost.grid,
            cost.probes,
            cost.direct,
            cost.jobs,
            cost.load_seconds,
            cost.core_seconds - cost.load_seconds,
            cost.core_seconds
        )
    };
    let mut total = Cost::default();
    for (cell, corner, cost) in &rows {
        text.push_str(&line(cell, corner, cost));
        total.pins += cost.pins;
        total.grid += cost.grid;
        total.probes += cost.probes;
        total.direct += cost.direct;
        total.jobs += cost.jobs;
        total.load_seconds += cost.load_seconds;
        total.core_seconds += cost.core_seconds;
    }
    text.push_str(&line("all", &format!("{} cell-corners", rows.len()), &total));
    let count = rows.len() as f64;
    let (least, most) = rows.iter().fold((f64::INFINITY, 0.0f64), |(least, most), (_, _, cost)| {
        (least.min(cost.core_seconds), most.max(cost.core_seconds))
    });
    text.push_str(&format!(
        "\n{:.1} core-seconds per cell and corner on average ({:.1} to {:.1}), {:.0} points and {:.1} processes each, {:.1} of them loading\n",
        total.core_seconds / count,
        least,
        most,
        (total.pins + total.grid + total.probes + total.direct) as f64 / count,
        total.jobs as f64 / count,
        total.load_seconds / count
    ));
    Ok(text)
}

/// Arc edges of two runs of the same cells and corners: every table whose final grid differs,
/// every arc edge written by one run and left out by the other, and the counts of each.
pub fn grids_table(base: &Manifest, new: &Manifest) -> Result<String, String> {
    // a gate's arc carries its related pin in its name
    let arc_name = |arc: &ArcIndex| match &arc.pin {
        Some(pin) => format!("{}/{}", arc.kind, pin),
        None => arc.kind.clone(),
    };
    let left_out = |cell: &CellFiles, corner: &str, arc: &ArcIndex| {
        let name = format!("{}/{}/{}/{}:", cell.name, corner, arc_name(arc), arc.edge);
        cell.left_out.iter().any(|line| line.starts_with(&name))
    };
    let mut changed = Vec::new();
    let mut status = Vec::new();
    let (mut edges, mut kept, mut points) = (0, [0, 0], [0, 0]);
    for old_corner in &base.corners {
        let new_corner = new
            .corners
            .iter()
            .find(|corner| corner.name == old_corner.name)
            .ok_or_else(|| format!("run {} has no corner {}", new.run, old_corner.name))?;
        for old_cell in &old_corner.cells {
            let new_cell = new_corner
                .cells
                .iter()
                .find(|cell| cell.name == old_cell.name)
                .ok_or_else(|| format!("run {} has no cell {} at {}", new.run, old_cell.name, old_corner.name))?;
            for old_arc in &old_cell.arcs {
                let new_arc = new_cell
                    .arcs
                    .iter()
                    .find(|arc| arc.kind == old_arc.kind && arc.pin == old_arc.pin && arc.edge == old_arc.edge)
                    .ok_or_else(|| {
                        format!(
                            "run {} has no {} {} of {} at {}",
                            new.run,
                            arc_name(old_arc),
                            old_arc.edge,
                            old_cell.name,
                            old_corner.name
                        )
                    })?;
                let name = format!("{}/{}/{}/{}", old_cell.name, old_corner.name, arc_name(old_arc), old_arc.edge);
                let out =
                    [left_out(old_cell, &old_corner.name, old_arc), left_out(new_cell, &new_corner.name, new_arc)];
                edges += 1;
                for (run, arc) in [old_arc, new_arc].into_iter().enumerate() {
                    kept[run] += usize::from(!out[run]);
                    points[run] += arc.index_1.len() * arc.index_2.len();
                }
                if old_arc.index_1 != new_arc.index_1 || old_arc.index_2 != new_arc.index_2 {
                    changed.push(format!(
                        "| {} | {} x {} | {} x {} |\n",
                        name,
                        old_arc.index_1.len(),
                        old_arc.index_2.len(),
                        new_arc.index_1.len(),
                        new_arc.index_2.len()
                    ));
                }
                if out[0] != out[1] {
                    let words = |out: bool| if out { "left out" } else { "written" };
                    status.push(format!("| {} | {} | {} |\n", name, words(out[0]), words(out[1])));
                }
            }
        }
    }
    let cells = |manifest: &Manifest| manifest.corners.iter().map(|corner| corner.cells.len()).sum::<usize>();
    if cells(new) != cells(base) {
        return Err(format!(
            "run {} has {} cells and corners, run {} has {}",
            base.run,
            cells(base),
            new.run,
            cells(new)
        ));
    }
    if edges == 0 {
        return Err(format!("run {} has no arc edge", base.run));
    }

    let mut text = format!(
        "Arc edges of run {} against run {}: {} in all, {} and {} written, {} and {} grid points, {} grids changed, {} written by one run only\n",
        base.run,
        new.run,
        edges,
        kept[0],
        kept[1],
        points[0],
        points[1],
        changed.len(),
        status.len()
    );
    if !status.is_empty() {
        text.push_str(&format!("\n| arc edge | run {} | run {} |\n| --- | --- | --- |\n", base.run, new.run));
        text.extend(status);
    }
    if !changed.is_empty() {
        text.push_str(&format!("\n| grid changed | run {} | run {} |\n| --- | ---: | ---: |\n", base.run, new.run));
        text.extend(changed);
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn write_file(folder: &Path, name: &str, text: &str) -> File {
        let path = folder.join(name);
        fs::create_dir_all(path.parent().unwrap()).unwrap();
        fs::write(&path, text).unwrap();
        File { path, sha256: sha256(text.as_bytes()) }
    }

    fn record(folder: &Path, run: &str, corner: &str, cells: &[(&str, &str)]) -> Manifest {
        let head = write_file(
            folder,
            &format!("{}/{}/library.head", run, corner),
            &format!("library (zone_drift_kit_{}) {{\n", corner),
        );
        let cells = cells
            .iter()
            .map(|(name, body)| CellFiles {
                name: name.to_string(),
                lib: Some(write_file(
                    folder,
                    &format!("{}/{}/{}.lib", run, corner, name),
                    &format!("  cell ({}) {{ {} }}\n", name, body),
                )),
                templates: Some(write_file(
                    folder,
                    &format!("{}/{}/{}.templates", run, corner, name),
                    "  lu_table_template (t2x2) { }\n",
                )),
                pins: BTreeMap::new(),
                arcs: Vec::new(),
                cost: Cost::default(),
                left_out: Vec::new(),
            })
            .collect();
        let corner = Corner { name: corner.to_string(), process: "tt".to_string(), temp: 25.0, vdd: 1.8 };
        Manifest {
            run: run.to_string(),
            spec: PathBuf::from("spec/ci.toml"),
            set: "kit".to_string(),
            grid: "refined".to_string(),
            inputs: test_inputs(),
            options: String::new(),
            ngspice: String::new(),
            models: Vec::new(),
            corners: vec![corner_record(&corner, Path::new("kit.lib"), &crate::common::sky130_header(), head, cells)],
            points: Vec::new(),
        }
    }

    fn test_inputs() -> Inputs {
        let driver = crate::simulate::bench::test_driver();
        Inputs {
            options: vec!["reltol=1e-3".to_string()],
            models: PathBuf::from("sky130.lib.spice"),
            pull_ratio: 25.0,
            change_pct: 10.0,
            templates: TemplateTexts::of(&SHIPPED),
            drivers: vec![DriverRecord::of(&driver, Path::new("cell.sp"))],
        }
    }

    #[test]
    fn inputs_give_back_the_driver_and_templates() {
        let inputs = test_inputs();
        let driver = inputs.drivers[0].driver().unwrap();
        assert_eq!(driver.subcircuit.ports, crate::simulate::bench::test_driver().subcircuit.ports);
        assert_eq!(driver.enable_level, Level::Low);
        let templates = inputs.templates.templates();
        assert_eq!(templates.bench, SHIPPED.bench);
        let mut edited = inputs.templates.clone();
        edited.bench.push_str("* edited\n");
        assert!(edited.templates().bench.ends_with("* edited\n"));
        let garbled = DriverRecord { enable_level: "sideways".to_string(), ..inputs.drivers[0].clone() };
        assert!(garbled.driver().unwrap_err().contains("neither high nor low"));
    }

    #[test]
    fn a_frozen_record_does_not_merge() {
        let folder = scratch("frozen");
        let mut frozen = record(&folder, "one", "tt_025C_1v80", &[("cell_a", "1")]);
        frozen.corners[0].cells[0].lib = None;
        assert!(merge(&[frozen], "kit", &folder).unwrap_err().contains("frozen grid"));
        let _ = fs::remove_dir_all(&folder);
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("zone-drift-record-{}-{}", name, std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        folder
    }

    #[test]
    fn corners_pair_by_name_then_by_place() {
        let names = |list: &[&str]| list.iter().map(|name| name.to_string()).collect::<Vec<_>>();
        assert_eq!(pair_corners(&names(&["tt", "ss"]), &names(&["ss", "tt"])).unwrap(), vec![1, 0]);
        assert_eq!(pair_corners(&names(&["tt", "ss"]), &names(&["ff", "tt"])).unwrap(), vec![1, 0]);
        assert_eq!(pair_corners(&names(&["tt"]), &names(&["ff"])).unwrap(), vec![0]);
        assert!(pair_corners(&names(&["tt", "ss"]), &names(&["tt"])).unwrap_err().contains("cannot be paired"));
    }

    #[test]
    fn run_name_ignores_order_and_repeats() {
        assert_eq!(run_name(&["b", "a", "a"]), run_name(&["a", "b"]));
        assert_ne!(run_name(&["a", "b"]), run_name(&["a", "c"]));
        assert_eq!(run_name(&["a"]).len(), 12);
    }

    #[test]
    fn merge_takes_only_the_recorded_fragments() {
        let folder = scratch("only");
        let first = record(&folder, "one", "tt_025C_1v80", &[("cell_b", "1"), ("cell_a", "2")]);
        // a stray fragment in the same folder is not named by the record
        fs::write(folder.join("one/tt_025C_1v80/cell_z.lib"), "  cell (cell_z) { }\n").unwrap();
        let written = merge(&[first], "kit", &folder).unwrap();
        let text = fs::read_to_string(&written[0]).unwrap();
        assert!(
            text.starts_with(
                "library (zone_drift_kit_tt_025C_1v80) {\n  lu_table_template (t2x2) { }\n  cell (cell_a)"
            ),
            "{}",
            text
        );
        assert!(text.contains("cell (cell_b)") && !text.contains("cell_z") && text.ends_with("}\n"), "{}", text);
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_later_record_replaces_a_cell_at_its_corner() {
        let folder = scratch("later");
        let base = record(&folder, "base", "tt_025C_1v80", &[("cell_a", "base"), ("cell_b", "base")]);
        let fault = record(&folder, "fault", "tt_025C_1v80", &[("cell_b", "fault")]);
        let text = fs::read_to_string(&merge(&[base.clone(), fault.clone()], "kit", &folder).unwrap()[0]).unwrap();
        assert!(
            text.contains("cell (cell_a) { base }")
                && text.contains("cell (cell_b) { fault }")
                && !text.contains("cell (cell_b) { base }"),
            "{}",
            text
        );
        let text = fs::read_to_string(&merge(&[fault, base], "kit", &folder).unwrap()[0]).unwrap();
        assert!(text.contains("cell (cell_b) { base }"), "{}", text);
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_corner_that_no_record_names_leaves_the_libraries() {
        let folder = scratch("stale");
        let stale = folder.join("lib/kit/ss_100C_1v60/zone_drift_kit_ss_100C_1v60.lib");
        fs::create_dir_all(stale.parent().unwrap()).unwrap();
        fs::write(&stale, "library (old) { }\n").unwrap();
        let first = record(&folder, "one", "tt_025C_1v80", &[("cell_a", "1")]);
        merge(&[first], "kit", &folder).unwrap();
        assert!(!stale.exists() && folder.join("lib/kit/tt_025C_1v80/zone_drift_kit_tt_025C_1v80.lib").exists());
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_changed_or_missing_fragment_fails() {
        let folder = scratch("changed");
        let first = record(&folder, "one", "tt_025C_1v80", &[("cell_a", "1")]);
        fs::write(folder.join("one/tt_025C_1v80/cell_a.lib"), "  cell (cell_a) { 2 }\n").unwrap();
        let error = merge(&[first.clone()], "kit", &folder).unwrap_err();
        assert!(error.contains("cell_a.lib: changed since its run wrote it"), "{}", error);
        fs::remove_file(folder.join("one/tt_025C_1v80/cell_a.lib")).unwrap();
        assert!(merge(&[first], "kit", &folder).is_err());
        assert!(merge(&[], "kit", &folder).is_err());
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn records_of_two_sets_do_not_merge() {
        let folder = scratch("sets");
        let kit = record(&folder, "one", "tt_025C_1v80", &[("cell_a", "1")]);
        let own = Manifest { set: "own".to_string(), ..kit.clone() };
        assert!(merge(&[kit, own], "kit", &folder).unwrap_err().contains("of set own, not kit"));
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_record_reads_back_and_a_garbled_one_fails() {
        let folder = scratch("read");
        let mut manifest = record(&folder, "one", "tt_025C_1v80", &[("cell_a", "1")]);
        let path = write(&folder, &mut manifest).unwrap();
        assert_eq!(read(&path).unwrap(), manifest);
        assert_eq!(fs::read_to_string(folder.join("runs/kit.last")).unwrap(), "one\n");
        let text = fs::read_to_string(&path).unwrap();
        fs::write(&path, &text[..text.len() / 2]).unwrap();
        assert!(read(&path).unwrap_err().contains("not a run record"));
        let _ = fs::remove_dir_all(&folder);
    }

    fn cost(simulated: usize) -> Cost {
        Cost { simulated, grid: simulated, jobs: 3, load_seconds: 2.5, core_seconds: 12.5, ..Cost::default() }
    }

    #[test]
    fn a_run_from_the_cache_keeps_the_cost_of_the_run_that_simulated_its_points() {
        let folder = scratch("cost");
        let mut first = record(&folder, "one", "tt_025C_1v80", &[("cell_a", "1"), ("cell_b", "2")]);
        first.corners[0].cells[0].cost = cost(40);
        first.corners[0].cells[1].cost = cost(7);
        write(&folder, &mut first).unwrap();

        let mut warm = record(&folder, "one", "tt_025C_1v80", &[("cell_a", "1"), ("cell_b", "2")]);
        warm.corners[0].cells[1].cost = cost(2);
        write(&folder, &mut warm).unwrap();
        assert_eq!(warm.corners[0].cells[0].cost, Cost { carried: true, ..cost(40) });
        assert_eq!(warm.corners[0].cells[1].cost, cost(2));

        // a garbled earlier record carries nothing
        let path = folder.join("runs/one/manifest.json");
        fs::write(&path, "{").unwrap();
        let mut again = record(&folder, "one", "tt_025C_1v80", &[("cell_a", "1")]);
        write(&folder, &mut again).unwrap();
        assert_eq!(again.corners[0].cells[0].cost, Cost::default());
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn merged_libraries_name_left_out_arcs_and_the_report_covers_every_run() {
        let folder = scratch("left_out");
        let mut base = record(&folder, "base", "tt_025C_1v80", &[("cell_a", "1"), ("cell_b", "2")]);
        base.corners[0].cells[0].cost = cost(40);
        let mut second = record(&folder, "second", "tt_025C_1v80", &[("cell_b", "3")]);
        second.spec = PathBuf::from("second.toml");
        second.corners[0].cells[0].cost = cost(9);
        second.corners[0].cells[0].left_out = vec!["cell_b/tt_025C_1v80/combinational/fall: 2 points".to_string()];
        let written = merge(&[base, second], "kit", &folder).unwrap();

        let library = fs::read_to_string(&written[0]).unwrap();
        assert!(library.contains("  /* left out cell_b/tt_025C_1v80/combinational/fall: 2 points */\n"), "{library}");
        let report = fs::read_to_string(folder.join("lib/kit/report.md")).unwrap();
        assert!(report.contains("| cell_a | tt_025C_1v80 | base | 40 | 3 | 12.5 | 0 |"), "{report}");
        assert!(report.contains("| cell_b | tt_025C_1v80 | second | 9 | 3 | 12.5 | 1 |"), "{report}");
        assert!(
            report.contains("- second (second.toml)") && report.contains("- cell_b/tt_025C_1v80/combinational/fall")
        );
        let _ = fs::remove_dir_all(&folder);
    }
    #[test]
    fn the_bench_table_gives_each_cell_and_the_spread() {
        let folder = scratch("bench");
        let mut manifest = record(&folder, "one", "tt_025C_1v80", &[("cell_a", "1"), ("cell_b", "2")]);
        manifest.corners[0].cells[0].cost = cost(40);
        manifest.corners[0].cells[1].cost = Cost {
            simulated: 10,
            pins: 4,
            probes: 6,
            jobs: 2,
            load_seconds: 1.0,
            core_seconds: 30.0,
            ..Cost::default()
        };
        let table = bench_table(&manifest).unwrap();
        assert!(table.contains("| cell_a | tt_025C_1v80 | 0 | 40 | 0 | 0 | 3 | 2.5 | 10.0 | 12.5 |"), "{table}");
        assert!(table.contains("| cell_b | tt_025C_1v80 | 4 | 0 | 6 | 0 | 2 | 1.0 | 29.0 | 30.0 |"), "{table}");
        assert!(table.contains("| all | 2 cell-corners | 4 | 40 | 6 | 0 | 5 | 3.5 | 39.0 | 42.5 |"), "{table}");
        assert!(
            table.contains("21.2 core-seconds per cell and corner on average (12.5 to 30.0), 25 points"),
            "{table}"
        );

        // the spread holds whichever order the cells come in
        manifest.corners[0].cells.reverse();
        assert!(bench_table(&manifest).unwrap().contains("(12.5 to 30.0)"));
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn the_bench_refuses_points_from_the_cache() {
        let folder = scratch("bench_cache");
        let mut manifest = record(&folder, "one", "tt_025C_1v80", &[("cell_a", "1")]);
        manifest.corners[0].cells[0].cost = Cost { carried: true, ..cost(40) };
        assert!(bench_table(&manifest).unwrap_err().contains("carried"));
        manifest.corners[0].cells[0].cost = Cost { grid: 39, ..cost(40) };
        assert!(bench_table(&manifest).unwrap_err().contains("(39 by role)"));
        manifest.corners[0].cells[0].cost = Cost::default();
        assert!(bench_table(&manifest).is_err());
        manifest.corners[0].cells[0].cost = Cost { load_seconds: 12.6, ..cost(40) };
        assert!(bench_table(&manifest).unwrap_err().contains("load seconds"));
        manifest.corners[0].cells[0].cost = Cost { load_seconds: 12.5, ..cost(40) };
        assert!(bench_table(&manifest).is_ok());
        manifest.corners.clear();
        assert!(bench_table(&manifest).unwrap_err().contains("no cell"));
        let _ = fs::remove_dir_all(&folder);
    }
    #[test]
    fn a_cost_recorded_before_the_roles_reads_and_the_bench_refuses_it() {
        let old: Cost =
            serde_json::from_str("{\"simulated\": 40, \"jobs\": 3, \"core_seconds\": 12.5, \"carried\": false}")
                .unwrap();
        assert_eq!(old, Cost { simulated: 40, jobs: 3, core_seconds: 12.5, ..Cost::default() });
        let folder = scratch("bench_old");
        let mut manifest = record(&folder, "one", "tt_025C_1v80", &[("cell_a", "1")]);
        manifest.corners[0].cells[0].cost = old;
        assert!(bench_table(&manifest).unwrap_err().contains("(0 by role)"));
        let _ = fs::remove_dir_all(&folder);
    }
    fn arc(kind: &str, edge: &str, index_1: &[f64], index_2: &[f64]) -> ArcIndex {
        ArcIndex {
            kind: kind.to_string(),
            pin: None,
            edge: edge.to_string(),
            index_1: index_1.to_vec(),
            index_2: index_2.to_vec(),
        }
    }

    #[test]
    fn grids_name_each_changed_table_and_each_edge_written_by_one_run() {
        let folder = scratch("grids");
        let mut base = record(&folder, "base", "tt_025C_1v80", &[("cell_a", "1"), ("cell_b", "2")]);
        for cell in &mut base.corners[0].cells {
            cell.arcs = vec![
                arc("combinational", "rise", &[1.0, 2.0], &[1.0, 2.0, 3.0]),
                arc("combinational", "fall", &[1.0, 2.0], &[1.0, 2.0]),
            ];
        }
        base.corners[0].cells[1].left_out = vec!["cell_b/tt_025C_1v80/combinational/fall: 1 point".to_string()];
        let mut new = base.clone();
        new.run = "new".to_string();
        new.corners[0].cells[0].arcs[0].index_2 = vec![1.0, 3.0];
        new.corners[0].cells[1].left_out.clear();
        new.corners[0].cells[0].left_out = vec!["cell_a/tt_025C_1v80/combinational/rise: 2 points".to_string()];

        let text = grids_table(&base, &new).unwrap();
        assert!(text.starts_with("Arc edges of run base against run new: 4 in all, 3 and 3 written, 20 and 18 grid points, 1 grids changed, 2 written by one run only\n"), "{text}");
        assert!(text.contains("| cell_a/tt_025C_1v80/combinational/rise | 2 x 3 | 2 x 2 |"), "{text}");
        assert!(text.contains("| cell_a/tt_025C_1v80/combinational/rise | written | left out |"), "{text}");
        assert!(text.contains("| cell_b/tt_025C_1v80/combinational/fall | left out | written |"), "{text}");

        // the same run against itself lists nothing
        assert!(grids_table(&base, &base).unwrap().contains("0 grids changed, 0 written by one run only\n"));
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_gate_pairs_each_input_with_its_own_arc() {
        let folder = scratch("grids_gate");
        let mut base = record(&folder, "base", "tt_025C_1v80", &[("nand", "1")]);
        let on = |pin: &str, index_1: &[f64]| ArcIndex {
            pin: Some(pin.to_string()),
            ..arc("combinational", "rise", index_1, &[1.0, 2.0])
        };
        base.corners[0].cells[0].arcs = vec![on("A", &[1.0, 2.0]), on("B", &[1.0, 3.0])];
        base.corners[0].cells[0].left_out = vec!["nand/tt_025C_1v80/combinational/B/rise: 1 point".to_string()];
        let mut new = base.clone();
        new.run = "new".to_string();
        new.corners[0].cells[0].arcs.reverse();
        new.corners[0].cells[0].arcs[0].index_1 = vec![1.0, 2.0, 3.0];
        new.corners[0].cells[0].left_out.clear();

        let text = grids_table(&base, &new).unwrap();
        assert!(text.contains("| nand/tt_025C_1v80/combinational/B/rise | 2 x 2 | 3 x 2 |"), "{text}");
        assert!(!text.contains("combinational/A/rise | 2 x 2"), "{text}");
        assert!(text.contains("| nand/tt_025C_1v80/combinational/B/rise | left out | written |"), "{text}");
        new.corners[0].cells[0].arcs[1].pin = Some("C".to_string());
        assert!(grids_table(&base, &new).unwrap_err().contains("has no combinational/A rise"));
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn grids_of_runs_that_do_not_pair_fail() {
        let folder = scratch("grids_pair");
        let mut base = record(&folder, "base", "tt_025C_1v80", &[("cell_a", "1")]);
        base.corners[0].cells[0].arcs = vec![arc("combinational", "rise", &[1.0, 2.0], &[1.0, 2.0])];
        let other_corner = record(&folder, "new", "ss_100C_1v60", &[("cell_a", "1")]);
        assert!(grids_table(&base, &other_corner).unwrap_err().contains("has no corner tt_025C_1v80"));
        let mut other_cell = base.clone();
        other_cell.corners[0].cells[0].name = "cell_z".to_string();
        assert!(grids_table(&base, &other_cell).unwrap_err().contains("has no cell cell_a"));
        let mut no_arc = base.clone();
        no_arc.corners[0].cells[0].arcs.clear();
        assert!(grids_table(&base, &no_arc).unwrap_err().contains("has no combinational rise"));
        let mut more = base.clone();
        let copy = more.corners[0].cells[0].clone();
        more.corners[0].cells.push(copy);
        more.corners[0].cells[1].name = "cell_b".to_string();
        assert!(grids_table(&base, &more).unwrap_err().contains("1 cells and corners"));
        assert!(grids_table(&no_arc, &no_arc).unwrap_err().contains("no arc edge"));
        let _ = fs::remove_dir_all(&folder);
    }
}
