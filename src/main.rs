use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::sync::atomic::{AtomicUsize, Ordering};

use clap::{Parser, Subcommand};
use rayon::prelude::*;

use zone_drift::characterise::{self, Characterised, Context};
use zone_drift::{check, header, liberty, pending, reconcile, spec};

const DEFAULT_SPEC: &str = include_str!("../spec/default.toml");

#[derive(Parser)]
#[command(name = "zone-drift", version, about = "Characterises tri-state output drivers with ngspice and writes Liberty")]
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
    },
    /// Median relative error of the enable arcs in signoff's reference CSV
    Median {
        csv: PathBuf,
        /// limit of the enable-only median (%)
        #[arg(long, default_value_t = 25.0)]
        max: f64,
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
        /// build folder
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Gates the pending list against the written libraries, the arcs they leave out and the reconciled items
    Pending {
        /// pending list
        pending: PathBuf,
        /// written libraries
        #[arg(long = "lib", num_args = 1.., required = true)]
        libraries: Vec<PathBuf>,
        /// misses CSVs of the run
        #[arg(long, num_args = 1..)]
        misses: Vec<PathBuf>,
        /// CSVs written by reconcile
        #[arg(long, num_args = 1..)]
        reconciled: Vec<PathBuf>,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Run { spec, jobs, build, set } => run(spec.as_deref(), jobs, &build, &set),
        Command::CheckArcs { library, spec, report, build } => check_arcs(&library, spec.as_deref(), &report, &build),
        Command::Median { csv, max } => check::median_check(&csv, max).map(|line| println!("{}", line)),
        Command::Reconcile { report, libraries, spec, out, build } => reconcile_items(&report, &libraries, spec.as_deref(), &out, &build),
        Command::Pending { pending: list, libraries, misses, reconciled } => {
            pending::gate(&list, &libraries, &misses, &reconciled).map(|summary| println!("{}", summary))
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
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent).map_err(|error| format!("{}: {}", parent.display(), error))?;
    }
    fs::write(path, text).map_err(|error| format!("{}: {}", path.display(), error))
}

fn load_spec(spec_path: Option<&Path>) -> Result<spec::Spec, String> {
    match spec_path {
        Some(path) => spec::read(path),
        None => spec::parse(DEFAULT_SPEC, Path::new("spec/default.toml")),
    }
    .map_err(|error| error.to_string())
}

fn check_arcs(library: &Path, spec_path: Option<&Path>, report: &Path, build: &Path) -> Result<(), String> {
    let spec = load_spec(spec_path)?;
    let progress = |line: &str| println!("{}", line);
    let summary = check::check_arcs(library, &spec, build, report, &progress)?;
    println!("{}", summary);
    Ok(())
}

fn reconcile_items(report: &Path, libraries: &[PathBuf], spec_path: Option<&Path>, out: &Path, build: &Path) -> Result<(), String> {
    let spec = load_spec(spec_path)?;
    let progress = |line: &str| println!("{}", line);
    let summary = reconcile::reconcile(report, libraries, &spec, build, out, &progress)?;
    println!("{}", summary);
    Ok(())
}

fn run(spec_path: Option<&Path>, jobs: Option<usize>, build: &Path, set: &str) -> Result<(), String> {
    let spec = load_spec(spec_path)?;
    if !set.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || set.is_empty() {
        return Err(format!("--set {}: letters, digits and underscores only", set));
    }
    let kit = header::read(&spec.kit.header).map_err(|error| error.to_string())?;

    let workers = jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
    if workers == 0 {
        return Err("-j 0: at least one job".to_string());
    }
    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build().map_err(|error| error.to_string())?;

    let progress = |line: &str| println!("{}", line);
    let context = Context { spec: &spec, header: &kit, build, progress: &progress };
    let generator = format!("generated by zone-drift {} from its own ngspice runs of {}", env!("CARGO_PKG_VERSION"), spec.file.display());

    let tasks: Vec<(&spec::Driver, &zone_drift::common::Corner)> =
        spec.corners.iter().flat_map(|corner| spec.drivers.iter().map(move |driver| (driver, corner))).collect();
    let simulated = AtomicUsize::new(0);
    let jobs_run = AtomicUsize::new(0);
    let results: Vec<Result<(String, Characterised), String>> = pool.install(|| {
        tasks
            .par_iter()
            .map(|(driver, corner)| {
                let done = characterise::characterise(&context, driver, corner).map_err(|error| format!("{} {}: {}", driver.name, corner.name, error))?;
                simulated.fetch_add(done.simulated, Ordering::Relaxed);
                jobs_run.fetch_add(done.jobs, Ordering::Relaxed);
                Ok((corner.name.clone(), done))
            })
            .collect()
    });

    let mut failures = Vec::new();
    for corner in &spec.corners {
        let folder = build.join("cells").join(set).join(&corner.name);
        let library = format!("zone_drift_{}_{}", set, corner.name);
        write(&folder.join("library.head"), &liberty::header(&library, &kit, corner, &generator))?;
    }
    for result in results {
        match result {
            Err(message) => failures.push(message),
            Ok((corner, done)) => {
                let folder = build.join("cells").join(set).join(&corner);
                let name = &done.cell.name;
                let text = liberty::cell(&done.cell, &kit).map_err(|error| format!("{} {}: {}", name, corner, error))?;
                write(&folder.join(format!("{}.lib", name)), &text)?;
                write(&folder.join(format!("{}.templates", name)), &(liberty::templates(&done.cell).join("\n") + "\n"))?;
                let corner_spec = spec.corner(&corner).expect("corner of the spec");
                write(&folder.join(format!("{}.points.csv", name)), &characterise::points_csv(name, corner_spec, &done.points))?;
                let mut misses = String::from("cell,corner,arc,edge,quantity,transition_ns,load_pf,table_ps,probe_ps,error_pct\n");
                for miss in &done.misses {
                    misses.push_str(&format!(
                        "{},{},{},{},{},{:.6},{:.6},{:.4},{:.4},{:.3}\n",
                        name,
                        corner,
                        miss.kind.name(),
                        miss.edge,
                        ["delay", "transition"][miss.miss.quantity],
                        miss.miss.x * 1e9,
                        miss.miss.y * 1e12,
                        miss.miss.table * 1e12,
                        miss.miss.probe * 1e12,
                        miss.miss.error_pct
                    ));
                }
                write(&folder.join(format!("{}.misses.csv", name)), &misses)?;
                println!(
                    "{} {}: Z {:.3}/{:.3} fF, on-resistance {:.2}/{:.2} kohm, {} arcs left out",
                    name,
                    corner,
                    done.pins.z.rise * 1e15,
                    done.pins.z.fall * 1e15,
                    done.pins.resistance.rise / 1e3,
                    done.pins.resistance.fall / 1e3,
                    done.misses.iter().map(|miss| (miss.kind, miss.edge)).collect::<std::collections::BTreeSet<_>>().len()
                );
            }
        }
    }
    println!("simulated {} points in {} ngspice jobs", simulated.load(Ordering::Relaxed), jobs_run.load(Ordering::Relaxed));
    if !failures.is_empty() {
        return Err(failures.join("\n"));
    }
    Ok(())
}
