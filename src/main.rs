use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use zone_drift::characterise::flow::{self, Characterised, Context};
use zone_drift::characterise::{direct, misses, report};
use zone_drift::checks::{first_index, histogram, medians, pending, prune, reconcile, slew};
use zone_drift::common::{sha256, ArcKind, Corner, KitHeader};
use zone_drift::drift;
use zone_drift::liberty::{header, writer};
use zone_drift::record;
use zone_drift::simulate::bench::Levels;
use zone_drift::simulate::cache::{self, Cache};
use zone_drift::simulate::deck::SHIPPED;
use zone_drift::simulate::job::{self, Setup, Timer};
use zone_drift::simulate::pool::Pool;
use zone_drift::simulate::stop;
use zone_drift::spec;

const DEFAULT_SPEC: &str = include_str!("../spec/default.toml");

#[derive(Parser)]
#[command(
    name = "zone-drift",
    version,
    about = "Characterises tri-state output drivers with ngspice and writes Liberty"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise every driver of a spec at every corner (the embedded default spec without SPEC)
    Run {
        spec: Option<PathBuf>,
        /// parallel ngspice jobs (default: one per core)
        #[arg(short, long)]
        jobs: Option<usize>,
        /// build folder
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// cell set, which names the library (zone_drift_SET_CORNER)
        #[arg(long, default_value = "kit")]
        set: String,
        /// the spec's start grid with refinement and the direct-run check off; the run writes its record and no library
        #[arg(long, conflicts_with = "index")]
        frozen: bool,
        /// the final index of that run's record (its drivers by name, corners by name, else by position), refinement and the direct-run check off
        #[arg(long)]
        index: Option<PathBuf>,
        /// an ngspice option (name=value, or name for a flag) that replaces the spec's option of that name
        #[arg(long = "option")]
        options: Vec<String>,
    },
    /// Writes one library per corner from the fragments that run records name; a later record replaces a cell at its corner
    Merge {
        /// build/runs/RUN/manifest.json files
        #[arg(required = true)]
        manifests: Vec<PathBuf>,
        /// cell set of every record
        #[arg(long, default_value = "kit")]
        set: String,
        /// build folder
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Compares a written library with direct ngspice runs at grid and held-out points
    CheckArcs {
        library: PathBuf,
        /// spec of the drivers (the embedded default spec without it)
        #[arg(long)]
        spec: Option<PathBuf>,
        /// Markdown report
        #[arg(long)]
        report: PathBuf,
        /// build folder
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// parallel ngspice jobs (default: one per core)
        #[arg(short, long)]
        jobs: Option<usize>,
    },
    /// Median relative error of the enable arcs in signoff's reference CSV
    Median {
        csv: PathBuf,
        /// limit of the enable-only median (%)
        #[arg(long, default_value_t = 25.0)]
        max: f64,
    },
    /// Enable-only and overall median errors per corner from signoff's reference CSVs, less the rows of removed arcs
    Medians {
        /// signoff's reference.CORNER.csv files
        #[arg(required = true)]
        references: Vec<PathBuf>,
        /// CSVs written by prune
        #[arg(long, num_args = 1.., required = true)]
        removed: Vec<PathBuf>,
        /// table of the medians
        #[arg(long, default_value = "build/reports/medians.csv")]
        out: PathBuf,
    },
    /// Simulates the failed delay and slew items of signoff's arcs check with signoff's load and with the project's
    Reconcile {
        /// signoff's report.json
        report: PathBuf,
        /// libraries that signoff read, one per corner
        #[arg(long = "lib", num_args = 1.., required = true)]
        libraries: Vec<PathBuf>,
        /// spec of the drivers (the embedded default spec without it)
        #[arg(long)]
        spec: Option<PathBuf>,
        /// CSV of the items
        #[arg(long)]
        out: PathBuf,
        /// pending rows of the explained items, keyed by the report's configuration
        #[arg(long)]
        rows: Option<PathBuf>,
        /// build folder
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// parallel ngspice jobs (default: one per core)
        #[arg(short, long)]
        jobs: Option<usize>,
    },
    /// Removes from the libraries the arc edges of signoff's failed delay and slew items that reconcile does not explain
    Prune {
        /// signoff's report.json
        report: PathBuf,
        /// CSV that reconcile wrote for this report
        #[arg(long)]
        reconciled: PathBuf,
        /// libraries that signoff read, one per corner, edited in place
        #[arg(long = "lib", num_args = 1.., required = true)]
        libraries: Vec<PathBuf>,
        /// CSV of the removed items, in the form of a misses CSV
        #[arg(long)]
        out: PathBuf,
    },
    /// Gates the pending list against the written libraries, the arcs they leave out, the reconciled items and the medians
    Pending {
        /// pending list
        pending: PathBuf,
        /// written libraries
        #[arg(long = "lib", num_args = 1.., required = true)]
        libraries: Vec<PathBuf>,
        /// misses CSVs of the run, and the removed CSVs of prune
        #[arg(long, num_args = 1..)]
        misses: Vec<PathBuf>,
        /// CSVs written by reconcile
        #[arg(long, num_args = 1..)]
        reconciled: Vec<PathBuf>,
        /// medians.csv of the run
        #[arg(long)]
        medians: Option<PathBuf>,
        /// drift CSV of the reltol study, whose flagged arc edges must stand as zd:reltol rows
        #[arg(long)]
        reltol: Option<PathBuf>,
    },
    /// Checks that the first load index of every table on Z is Z's own capacitance of that edge plus the first load of the driver's grid class
    FirstIndex {
        /// written libraries
        #[arg(required = true)]
        libraries: Vec<PathBuf>,
        /// spec of the drivers
        #[arg(long)]
        spec: PathBuf,
    },
    /// Writes the specify block of each cell's Verilog model from a library, or with --check compares it
    Specify {
        /// spec of the cells, whose grid classes name the entry
        spec: PathBuf,
        /// written library
        library: PathBuf,
        /// folder of the models, CELL.v
        #[arg(long, default_value = "cells")]
        cells: PathBuf,
        /// compare the committed blocks with the library instead of writing them
        #[arg(long)]
        check: bool,
    },
    /// Compares two run records on the base run's final index and names the input that moved each entry
    Drift {
        /// the base run's build/runs/RUN/manifest.json
        base: PathBuf,
        /// the new run's record
        new: PathBuf,
        /// build folder, whose cache fills the new run and the chain
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// folder of the Markdown and CSV reports
        #[arg(long, default_value = "build/report")]
        out: PathBuf,
        /// parallel ngspice jobs (default: one per core)
        #[arg(short, long)]
        jobs: Option<usize>,
        /// the fields that must differ, comma-separated (ngspice, options, models, corner, deck), or none
        #[arg(long)]
        expect: Option<String>,
        /// the model files whose digests must differ, comma-separated
        #[arg(long)]
        expect_files: Option<String>,
        /// the arc edges and pin figures that must be flagged, comma-separated as */KIND/EDGE
        #[arg(long)]
        flagged: Option<String>,
        /// a drift CSV of one field, whose changes each chain share of that field must equal
        #[arg(long)]
        shares_of: Option<PathBuf>,
        /// pending rows (zd:reltol) of the flagged arc edges, where the options alone differ
        #[arg(long)]
        rows: Option<PathBuf>,
    },
    /// Error histograms per arc class and quantity against the kit tables, the own direct runs and between two runs
    Histograms {
        /// signoff's reference.CORNER.csv files
        #[arg(long, num_args = 1..)]
        kit: Vec<PathBuf>,
        /// CELL.direct.csv files of a run
        #[arg(long, num_args = 1..)]
        direct: Vec<PathBuf>,
        /// drift CSVs
        #[arg(long, num_args = 1..)]
        drift: Vec<PathBuf>,
        /// folder of the CSVs and pictures
        #[arg(long, default_value = "build/report")]
        out: PathBuf,
    },
    /// Fails on every arc edge of a cell and arc kind that misses CSVs flag outside the bound
    Flagged {
        /// cell name
        #[arg(long)]
        cell: String,
        /// combinational, three_state_enable or three_state_disable
        #[arg(long)]
        arc: String,
        /// misses CSVs of characterisation
        #[arg(required = true)]
        misses: Vec<PathBuf>,
    },
    /// Lists the arc edges of two runs whose final grid differs or that one run left out
    Grids {
        /// run record of the base run
        base: PathBuf,
        /// run record of the new run
        new: PathBuf,
    },
    /// Prints the cost of each cell and corner of a run that simulated all its points
    Bench {
        /// run record (build/runs/RUN/manifest.json)
        manifest: PathBuf,
    },
    /// Checks in OpenSTA that Z's slew is the larger of the combinational and three_state_enable transitions, and the combinational one once the enable arcs are disabled
    SlewTest {
        /// written libraries
        #[arg(required = true)]
        libraries: Vec<PathBuf>,
        /// CSV of the items
        #[arg(long)]
        out: Option<PathBuf>,
        /// build folder, which holds the sta runs under slew/
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    if let Err(message) = stop::install() {
        eprintln!("zone-drift: {}", message);
        return ExitCode::FAILURE;
    }
    let result = match cli.command {
        Command::Merge { manifests, set, build } => merge(&manifests, &set, &build),
        Command::Run { spec, jobs, build, set, frozen, index, options } => {
            let grid = match (frozen, index) {
                (true, _) => Grid::Start,
                (false, Some(path)) => Grid::Index(path),
                (false, None) => Grid::Refined,
            };
            run(spec.as_deref(), jobs, &build, &set, &grid, &options)
        }
        Command::CheckArcs { library, spec, report, build, jobs } => {
            check_arcs(&library, spec.as_deref(), &report, &build, jobs)
        }
        Command::Median { csv, max } => medians::median_check(&csv, max).map(|line| println!("{}", line)),
        Command::Medians { references, removed, out } => {
            medians::medians(&references, &removed, &out).map(|text| println!("{}", text))
        }
        Command::Reconcile { report, libraries, spec, out, rows, build, jobs } => {
            reconcile_items(&report, &libraries, spec.as_deref(), &out, rows.as_deref(), &build, jobs)
        }
        Command::Prune { report, reconciled, libraries, out } => {
            prune::prune(&report, &reconciled, &libraries, &out).map(|text| println!("{}", text))
        }
        Command::Pending { pending: list, libraries, misses, reconciled, medians, reltol } => {
            pending::gate(&list, &libraries, &misses, &reconciled, medians.as_deref(), reltol.as_deref())
                .map(|summary| println!("{}", summary))
        }
        Command::Specify { spec, library, cells, check } => load_spec(Some(&spec))
            .and_then(|spec| zone_drift::characterise::verilog::specify(&spec, &library, &cells, check))
            .map(|summary| println!("{}", summary)),
        Command::FirstIndex { libraries, spec } => load_spec(Some(&spec))
            .and_then(|spec| first_index::first_index(&libraries, &spec))
            .map(|summary| println!("{}", summary)),
        Command::Drift { base, new, build, out, jobs, expect, expect_files, flagged, shares_of, rows } => {
            let list = |text: Option<String>| {
                text.map(|text| {
                    if text == "none" {
                        Vec::new()
                    } else {
                        text.split(',').map(|item| item.trim().to_string()).collect()
                    }
                })
            };
            let expect = drift::report::Expect {
                fields: list(expect),
                files: list(expect_files),
                flagged: list(flagged),
                shares_of,
            };
            let request = drift::run::Request {
                base: &base,
                new: &new,
                build: &build,
                out: &out,
                workers: workers(jobs),
                expect: &expect,
                rows: rows.as_deref(),
            };
            drift::run::drift(&request, &progress).map(|line| println!("{}", line))
        }
        Command::Histograms { kit, direct, drift: reports, out } => {
            histogram::histograms(&kit, &direct, &reports, &out).map(|summary| println!("{}", summary))
        }
        Command::Flagged { cell, arc, misses: files } => ArcKind::from_name(&arc)
            .ok_or_else(|| format!("--arc {arc}: not combinational, three_state_enable or three_state_disable"))
            .and_then(|kind| misses::check_flagged(&files, &cell, kind))
            .map(|line| println!("{}", line)),
        Command::Grids { base, new } => record::read(&base)
            .and_then(|base| Ok((base, record::read(&new)?)))
            .and_then(|(base, new)| record::grids_table(&base, &new))
            .map(|text| print!("{}", text)),
        Command::Bench { manifest } => {
            record::read(&manifest).and_then(|manifest| record::bench_table(&manifest)).map(|text| print!("{}", text))
        }
        Command::SlewTest { libraries, out, build } => {
            slew::slew_test(&libraries, &build, out.as_deref()).map(|summary| println!("{}", summary))
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("zone-drift: {}", message);
            ExitCode::FAILURE
        }
    }
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    stop::guarded(|| {
        if let Some(parent) = path.parent() {
            fs::create_dir_all(parent).map_err(|error| format!("{}: {}", parent.display(), error))?;
        }
        fs::write(path, text).map_err(|error| format!("{}: {}", path.display(), error))
    })
}

/// Writes a fragment that the run record names, with the digest of the text written.
fn write_recorded(path: &Path, text: &str) -> Result<record::File, String> {
    write(path, text)?;
    Ok(record::File { path: path.to_path_buf(), sha256: sha256(text.as_bytes()) })
}

fn load_spec(spec_path: Option<&Path>) -> Result<spec::Spec, String> {
    match spec_path {
        Some(path) => spec::read(path),
        None => spec::parse(DEFAULT_SPEC, Path::new("spec/default.toml")),
    }
    .map_err(|error| error.to_string())
}

fn workers(jobs: Option<usize>) -> usize {
    jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()))
}

fn progress(line: &str) {
    println!("{}", line);
}

/// The cache under the build folder, with the key fields that every point of the spec shares.
fn open_cache(spec: &spec::Spec, build: &Path) -> Result<(Cache, Setup), String> {
    let setup = flow::setup_of(spec, build)?;
    let shared = cache::shared_fields(&setup)?;
    job::clear_work(build);
    let cache = Cache::open(&build.join("cache"), shared, Box::new(|line: &str| eprintln!("{}", line)))?;
    Ok((cache, setup))
}

fn merge(manifests: &[PathBuf], set: &str, build: &Path) -> Result<(), String> {
    let records = manifests.iter().map(|path| record::read(path)).collect::<Result<Vec<_>, String>>()?;
    for path in record::merge(&records, set, build)? {
        println!("merged {}", path.display());
    }
    Ok(())
}

fn check_arcs(
    library: &Path,
    spec_path: Option<&Path>,
    report: &Path,
    build: &Path,
    jobs: Option<usize>,
) -> Result<(), String> {
    let spec = load_spec(spec_path)?;
    spec::check_drivers(&spec).map_err(|errors| errors.to_string())?;
    let (cache, setup) = open_cache(&spec, build)?;
    let pool = Pool::new(workers(jobs), &progress)?.with_cache(&cache);
    let summary = direct::check_arcs(library, &spec, build, report, &pool, &setup)?;
    println!("{}", summary);
    Ok(())
}

fn reconcile_items(
    report: &Path,
    libraries: &[PathBuf],
    spec_path: Option<&Path>,
    out: &Path,
    rows: Option<&Path>,
    build: &Path,
    jobs: Option<usize>,
) -> Result<(), String> {
    let spec = load_spec(spec_path)?;
    spec::check_drivers(&spec).map_err(|errors| errors.to_string())?;
    let (cache, setup) = open_cache(&spec, build)?;
    let pool = Pool::new(workers(jobs), &progress)?.with_cache(&cache);
    let summary = reconcile::reconcile(report, libraries, &spec, build, out, rows, &pool, &setup)?;
    println!("{}", summary);
    Ok(())
}

/// The header of each corner, with the file it came from. Every corner must measure by the thresholds and derate of kit.header, because they enter the
/// deck text of each point while the key's corner field holds only section, temperature and supply.
fn corner_headers(spec: &spec::Spec) -> Result<Vec<(Corner, KitHeader, PathBuf)>, String> {
    let kit = header::read(&spec.kit.header).map_err(|error| error.to_string())?;
    let mut headers = Vec::new();
    for (index, corner) in spec.corners.iter().enumerate() {
        let path = spec.header_of(&corner.name).to_path_buf();
        let header = header::read(&path).map_err(|error| error.to_string())?;
        if header.measures() != kit.measures() {
            return Err(format!(
                "{}: corner[{}].header: {} has other thresholds or slew derate than kit.header {}",
                spec.file.display(),
                index,
                path.display(),
                spec.kit.header.display()
            ));
        }
        headers.push((corner.clone(), header, path));
    }
    Ok(headers)
}

/// The grid of a run.
enum Grid {
    Refined,
    Start,
    Index(PathBuf),
}

/// What rebuilds the decks of a spec's run.
fn inputs_of(spec: &spec::Spec) -> Result<record::Inputs, String> {
    let mut drivers = Vec::new();
    for driver in &spec.drivers {
        drivers.push(record::DriverRecord::of(&flow::driver_of(driver)?, &driver.netlist));
    }
    Ok(record::Inputs {
        options: spec.options.clone(),
        models: spec.kit.models.clone(),
        pull_ratio: spec.disable.pull_ratio,
        change_pct: spec.disable.change_pct,
        templates: record::TemplateTexts::of(&SHIPPED),
        drivers,
    })
}

fn run(
    spec_path: Option<&Path>,
    jobs: Option<usize>,
    build: &Path,
    set: &str,
    grid: &Grid,
    options: &[String],
) -> Result<(), String> {
    let mut spec = load_spec(spec_path)?;
    for option in options {
        spec::set_option(&mut spec, option)?;
    }
    spec::check_drivers(&spec).map_err(|errors| errors.to_string())?;
    flow::check_bins(&spec)?;
    if !set.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || set.is_empty() {
        return Err(format!("--set {}: letters, digits and underscores only", set));
    }
    let headers = corner_headers(&spec)?;
    let base = match grid {
        Grid::Index(path) => Some(record::read(path)?),
        _ => None,
    };
    let (cache, setup) = open_cache(&spec, build)?;
    let pool = Pool::new(workers(jobs), &progress)?.with_cache(&cache);
    if !matches!(grid, Grid::Refined) {
        return run_frozen(&spec, &headers, base.as_ref(), build, set, &cache, &pool, &setup);
    }
    let context = Context { spec: &spec, build, pool: &pool, setup: &setup };
    let generator = format!(
        "generated by zone-drift {} from its own ngspice runs of {}",
        env!("CARGO_PKG_VERSION"),
        spec.file.display()
    );

    // one thread per cell and corner, each waiting on the one pool for its ngspice jobs
    let timer = Timer::start();
    let cells = flow::cells_of(&spec);
    let tasks: Vec<(flow::CellSpec, &(Corner, KitHeader, PathBuf))> =
        headers.iter().flat_map(|entry| cells.iter().map(move |cell| (*cell, entry))).collect();
    let results: Vec<Result<Characterised, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = tasks
            .iter()
            .map(|(cell, (corner, header, _))| {
                let context = &context;
                scope.spawn(move || {
                    flow::characterise(context, *cell, corner, header)
                        .map_err(|error| format!("{} {}: {}", cell.name(), corner.name, error))
                })
            })
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().unwrap_or_else(|_| Err("a characterisation thread panicked".to_string())))
            .collect()
    });
    let wall = timer.seconds();

    let (simulated, taken, garbled) = cache.counts();
    let counts = format!(
        "{} points simulated, {} taken from the cache{}",
        simulated,
        taken,
        if garbled > 0 { format!(", {} garbled entries simulated again", garbled) } else { String::new() }
    );

    // a failed cell and corner leaves no fragment, record or report of the run behind
    let failures: Vec<String> = results.iter().filter_map(|result| result.as_ref().err().cloned()).collect();
    if !failures.is_empty() {
        return Err(format!(
            "{}\n{} of {} cells and corners failed, so the run wrote nothing; {}",
            failures.join("\n"),
            failures.len(),
            tasks.len(),
            counts
        ));
    }

    let mut heads = Vec::new();
    for (corner, header, _) in &headers {
        let folder = build.join("cells").join(set).join(&corner.name);
        let library = format!("zone_drift_{}_{}", set, corner.name);
        heads.push(write_recorded(
            &folder.join("library.head"),
            &writer::header(&library, header, corner, &spec.disable, &generator),
        )?);
    }
    let mut done = Vec::new();
    let mut fragments: Vec<Vec<record::CellFiles>> = vec![Vec::new(); headers.len()];
    for ((_, (corner, header, _)), result) in tasks.iter().zip(results) {
        let cell = result?;
        let position = headers
            .iter()
            .position(|(other, _, _)| other.name == corner.name)
            .expect("the task's corner is a header's");
        fragments[position].push(write_cell(&cell, corner, header, &spec, build, set)?);
        done.push((corner.name.clone(), cell));
    }

    let corners = headers
        .iter()
        .zip(heads)
        .zip(fragments)
        .map(|(((corner, header, path), head), cells)| record::corner_record(corner, path, header, head, cells))
        .collect();
    let mut manifest =
        record::manifest(&spec.file, set, "refined", inputs_of(&spec)?, cache.shared(), corners, cache.taken())?;
    let path = record::write(build, &mut manifest)?;

    let costs: BTreeMap<(String, String), report::Cost> = manifest
        .corners
        .iter()
        .flat_map(|corner| {
            corner.cells.iter().map(|cell| ((corner.name.clone(), cell.name.clone()), cell.cost.clone()))
        })
        .collect();
    let sources: Vec<(String, PathBuf, bool)> = headers
        .iter()
        .map(|(corner, _, path)| {
            (corner.name.clone(), path.clone(), spec::same_conditions(path, corner.vdd, corner.temp).is_ok())
        })
        .collect();
    let text = report::run_report(
        &manifest.run,
        &spec.file,
        set,
        &sources,
        &done,
        &costs,
        &spec.disable,
        wall,
        pool.workers(),
    );
    let report_path = build.join("runs").join(&manifest.run).join("report.md");
    write(&report_path, &text)?;
    println!("{}", report::totals_line(&done, wall));
    println!("{}", counts);
    println!("run {}: {}, report {}", manifest.run, path.display(), report_path.display());
    Ok(())
}

/// Writes the fragment, templates and CSV files of one cell and corner, prints its lines and gives
/// its cell record.
fn write_cell(
    cell: &Characterised,
    corner: &Corner,
    header: &KitHeader,
    spec: &spec::Spec,
    build: &Path,
    set: &str,
) -> Result<record::CellFiles, String> {
    let folder = build.join("cells").join(set).join(&corner.name);
    let name = &cell.cell.name;
    let text = writer::cell(&cell.cell, header).map_err(|error| format!("{} {}: {}", name, corner.name, error))?;
    let lib = write_recorded(&folder.join(format!("{}.lib", name)), &text)?;
    let templates = write_recorded(
        &folder.join(format!("{}.templates", name)),
        &(writer::templates(&cell.cell).join("\n") + "\n"),
    )?;
    write(
        &folder.join(format!("{}.direct.csv", name)),
        &report::comparisons_csv(&corner.name, &cell.checked.comparisons),
    )?;
    write(&folder.join(format!("{}.points.csv", name)), &flow::points_csv(name, corner, &cell.points))?;
    write(
        &folder.join(format!("{}.misses.csv", name)),
        &misses::csv(&misses::rows_of(name, &corner.name, &cell.misses)),
    )?;
    write(
        &build.join("reports").join(format!("direct-{}-{}-{}.md", set, corner.name, name)),
        &direct::report(&folder.join(format!("{}.lib", name)), &spec.file, &cell.checked),
    )?;

    let left_out = report::left_out_lines(cell, &corner.name);
    println!("{}", report::cell_line(cell, &corner.name));
    for line in &left_out {
        println!("  left out {}", line);
    }
    Ok(record::CellFiles {
        name: name.clone(),
        lib: Some(lib),
        templates: Some(templates),
        pins: if cell.inputs.is_empty() {
            record::pin_figures(&cell.pins)
        } else {
            record::input_figures(&cell.inputs)
        },
        arcs: cell.index.clone(),
        cost: report::Cost::of(cell),
        left_out,
    })
}

/// A run on a frozen grid: the start grid, or the final index of a base run. It writes the run
/// record with each cell's pins and index, and no library.
fn run_frozen(
    spec: &spec::Spec,
    headers: &[(Corner, KitHeader, PathBuf)],
    base: Option<&record::Manifest>,
    build: &Path,
    set: &str,
    cache: &Cache,
    pool: &Pool,
    setup: &Setup,
) -> Result<(), String> {
    if let Some(gate) = spec.gates.first() {
        return Err(format!(
            "{}: gate {} cannot run on a frozen grid, which serves drivers only",
            spec.file.display(),
            gate.name
        ));
    }
    let setting = flow::Setting { pool, build, setup: setup.clone(), templates: &SHIPPED };
    let names: Vec<String> = headers.iter().map(|(corner, _, _)| corner.name.clone()).collect();
    let paired: Vec<Option<usize>> = match base {
        Some(base) => {
            let base_names: Vec<String> = base.corners.iter().map(|corner| corner.name.clone()).collect();
            record::pair_corners(&base_names, &names)?.into_iter().map(Some).collect()
        }
        None => vec![None; names.len()],
    };

    let mut tasks = Vec::new();
    for ((corner, header, _), pair) in headers.iter().zip(&paired) {
        for driver in &spec.drivers {
            let frozen = match (base, pair) {
                (Some(base), Some(position)) => {
                    let base_corner = &base.corners[*position];
                    let cell =
                        base_corner.cells.iter().find(|cell| cell.name == driver.name).ok_or_else(|| {
                            format!("run {} holds no {} at {}", base.run, driver.name, base_corner.name)
                        })?;
                    flow::Frozen::Index(cell.arcs.clone())
                }
                _ => {
                    let grid = spec.grid(&driver.class);
                    flow::Frozen::Start { transition_ns: grid.transition_ns.clone(), load_pf: grid.load_pf.clone() }
                }
            };
            tasks.push((driver, corner, header, frozen));
        }
    }

    let timer = Timer::start();
    let results: Vec<Result<flow::FrozenRun, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = tasks
            .iter()
            .map(|(driver, corner, header, frozen)| {
                let setting = &setting;
                scope.spawn(move || {
                    let bench_driver = flow::driver_of(driver)?;
                    let mut levels = Levels::new(corner, header);
                    levels.change = spec.disable.change_pct / 100.0;
                    flow::characterise_frozen(setting, &bench_driver, corner, &levels, spec.disable.pull_ratio, frozen)
                        .map_err(|error| format!("{} {}: {}", driver.name, corner.name, error))
                })
            })
            .collect();
        handles
            .into_iter()
            .map(|handle| handle.join().unwrap_or_else(|_| Err("a characterisation thread panicked".to_string())))
            .collect()
    });
    let wall = timer.seconds();

    let mut failures = Vec::new();
    let mut cells: Vec<Vec<record::CellFiles>> = vec![Vec::new(); headers.len()];
    let (mut points, mut jobs, mut cpu) = (0, 0, 0.0);
    for ((driver, corner, _, _), result) in tasks.iter().zip(results) {
        match result {
            Err(message) => failures.push(message),
            Ok(done) => {
                println!(
                    "{} {}: Z {:.3}/{:.3} fF, on-resistance {:.2}/{:.2} kohm, {} points in {} jobs, {:.1} core-seconds",
                    driver.name,
                    corner.name,
                    done.pins.z.rise * 1e15,
                    done.pins.z.fall * 1e15,
                    done.pins.resistance.rise / 1e3,
                    done.pins.resistance.fall / 1e3,
                    done.simulated,
                    done.jobs,
                    done.cpu
                );
                points += done.simulated;
                jobs += done.jobs;
                cpu += done.cpu;
                let position = headers
                    .iter()
                    .position(|(other, _, _)| other.name == corner.name)
                    .expect("the task's corner is a header's");
                cells[position].push(record::frozen_cell(&driver.name, &done));
            }
        }
    }
    println!("simulated {} points in {} ngspice jobs, {:.0} core-seconds, {:.0} s wall", points, jobs, cpu, wall);
    let (simulated, taken, garbled) = cache.counts();
    println!(
        "{} points simulated, {} taken from the cache{}",
        simulated,
        taken,
        if garbled > 0 { format!(", {} garbled entries simulated again", garbled) } else { String::new() }
    );
    if !failures.is_empty() {
        return Err(failures.join("\n"));
    }

    let mut corners = Vec::new();
    for (((corner, header, path), corner_cells), pair) in headers.iter().zip(cells).zip(&paired) {
        let folder = build.join("cells").join(set).join(&corner.name);
        let library = format!("zone_drift_{}_{}", set, corner.name);
        let from = match (base, pair) {
            (Some(base), Some(position)) => format!(
                "on the final index of {} at {} in run {}",
                base.spec.display(),
                base.corners[*position].name,
                base.run
            ),
            _ => "on the start grid".to_string(),
        };
        // a head of its own name, so that a refined run of the set keeps the head its record names
        let head = write_recorded(
            &folder.join("frozen.head"),
            &writer::header(
                &library,
                header,
                corner,
                &spec.disable,
                &format!("frozen run of {} {}, no library written", spec.file.display(), from),
            ),
        )?;
        corners.push(record::corner_record(corner, path, header, head, corner_cells));
    }
    let grid = match base {
        Some(base) => format!("index {}", base.run),
        None => "frozen".to_string(),
    };
    let mut manifest =
        record::manifest(&spec.file, set, &grid, inputs_of(spec)?, cache.shared(), corners, cache.taken())?;
    let path = record::write(build, &mut manifest)?;
    println!("run {}: {}", manifest.run, path.display());
    Ok(())
}
