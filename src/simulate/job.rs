use std::collections::BTreeMap;
use std::fs;
use std::io::{BufRead, BufReader, Write};
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicU64, Ordering};
use std::sync::{Arc, Mutex};
use std::time::Instant;

use crate::common::{sha256, Corner};
use crate::simulate::bench::{Driver, Levels, Outcome, Point};
use crate::simulate::deck::Templates;
use crate::simulate::include;
use crate::simulate::measure;
use crate::simulate::render;
use crate::simulate::stop;

/// What every job needs besides its points.
#[derive(Debug, Clone)]
pub struct Setup {
    pub models: PathBuf,
    pub options: Vec<String>,
    pub library: Library,
}

/// How a job reaches the model library.
#[derive(Debug, Clone)]
pub enum Library {
    /// `.lib` of the corner's section of the whole library
    Full,
    /// the section reduced to the devices of the netlists, generated once per section into `folder`
    Include { folder: PathBuf, netlists: Vec<String>, written: Arc<Mutex<BTreeMap<String, PathBuf>>> },
}

impl Setup {
    /// A setup whose jobs load the generated include of the netlists' devices, written under
    /// the command's own job folder.
    pub fn reduced(models: PathBuf, options: Vec<String>, build: &Path, netlists: Vec<String>) -> Setup {
        let folder = work_root(build).join("models");
        Setup { models, options, library: Library::Include { folder, netlists, written: Arc::default() } }
    }

    pub fn full(models: PathBuf, options: Vec<String>) -> Setup {
        Setup { models, options, library: Library::Full }
    }

    /// The version of the include rules, or none where jobs load the whole library.
    pub fn include_version(&self) -> Option<u32> {
        match self.library {
            Library::Full => None,
            Library::Include { .. } => Some(include::VERSION),
        }
    }

    /// The card that loads the corner's models: `.lib` of the whole library, or `.include` of
    /// the generated file, which is made the first time a section is asked for.
    fn model_card(&self, section: &str) -> Result<String, String> {
        let top = fs::canonicalize(&self.models)
            .map_err(|error| format!("{}: cannot read the model library: {}", self.models.display(), error))?;
        let Library::Include { folder, netlists, written } = &self.library else {
            return Ok(format!(".lib \"{}\" {}", top.display(), section));
        };
        let mut written = written.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        if let Some(path) = written.get(section) {
            return Ok(format!(".include \"{}\"", path.display()));
        }
        let texts: Vec<&str> = netlists.iter().map(String::as_str).collect();
        let text = include::generate(&top, section, &texts)?;
        let name = format!("{}-{}.spice", section, &sha256(format!("{}\n{}", top.display(), text).as_bytes())[..12]);

        // the job runs in its own folder, so the include is named by its absolute path
        let folder = fs::create_dir_all(folder)
            .and_then(|_| fs::canonicalize(folder))
            .map_err(|error| format!("{}: {}", folder.display(), error))?;
        let path = folder.join(name);
        // setups of one command may write the same section at once, so each writes its own file first
        static WRITES: AtomicU64 = AtomicU64::new(0);
        let write = WRITES.fetch_add(1, Ordering::SeqCst);
        let partial = folder.join(format!("{}.{}.{}.partial", section, std::process::id(), write));
        fs::write(&partial, &text)
            .and_then(|_| fs::rename(&partial, &path))
            .map_err(|error| format!("{}: {}", path.display(), error))?;
        written.insert(section.to_string(), path.clone());
        Ok(format!(".include \"{}\"", path.display()))
    }
}

const TIMING: &str = "rusage totalcputime\n";

pub const SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

/// The header that the runner writes for each job: models of the section, temperature, supply and options.
pub fn header(setup: &Setup, corner: &Corner) -> Result<String, String> {
    let lines = [
        format!("* {} {} {} C {} V", corner.name, corner.process, corner.temp, corner.vdd),
        setup.model_card(&corner.process)?,
        format!(".temp {}", corner.temp),
        format!(".param vdd={}", corner.vdd),
        options_text(setup),
    ];
    Ok(lines.join("\n") + "\n")
}

/// The option lines of every job, lower case and sorted, which are also the options field of the point key.
pub fn options_text(setup: &Setup) -> String {
    let mut options: Vec<String> = setup.options.iter().map(|option| option.to_ascii_lowercase()).collect();
    options.sort();
    let mut lines = Vec::new();
    if !options.is_empty() {
        lines.push(format!(".option {}", options.join(" ")));
    }
    lines.push(".option autostop".to_string());
    lines.join("\n")
}

/// One ngspice process: points of one cell and corner, run in their own folder.
pub struct Job<'a> {
    /// cell, corner and step, for progress lines
    pub label: String,
    pub folder: PathBuf,
    pub setup: &'a Setup,
    /// deck templates, the shipped ones but where a drift chain rebuilds an older run
    pub templates: &'a Templates,
    pub corner: &'a Corner,
    pub driver: &'a Driver,
    pub levels: &'a Levels,
    pub points: Vec<Point>,
    /// on-resistance (ohm) of each point's Z edge, which sizes the end time and step of arc points
    pub resistances: Vec<f64>,
    /// a measure that ngspice cannot take is kept with its point rather than failing the job
    pub lenient: bool,
    /// called with the point's index as soon as its block is read and checked, before the job ends
    pub finished: Option<&'a (dyn Fn(usize, &Outcome) + Sync)>,
}

/// What a job gave: one outcome per point, in point order, and the CPU time of its processes.
#[derive(Debug, Clone, Default)]
pub struct Ran {
    pub outcomes: Vec<Outcome>,
    /// whether ngspice ran each point in this job, as against the cache or another job
    pub fresh: Vec<bool>,
    /// user plus system seconds of the ngspice processes
    pub cpu: f64,
    /// the share of `cpu` spent before the first point, mostly loading the model library
    pub load_cpu: f64,
    pub processes: usize,
    /// points that ngspice ran, as against points taken from the cache
    pub simulated: usize,
}

impl Ran {
    /// Adds another job's cost; the caller places its outcomes.
    pub fn add_cost(&mut self, other: &Ran) {
        self.cpu += other.cpu;
        self.load_cpu += other.load_cpu;
        self.processes += other.processes;
        self.simulated += other.simulated;
    }
}

/// Job folders of this command under the build folder. Each command has its own, so that two
/// commands on one build folder never run each other's decks.
pub fn work_root(build: &Path) -> PathBuf {
    build.join("work").join(std::process::id().to_string())
}

/// Removes the job folders of commands that no longer run.
pub fn clear_work(build: &Path) {
    stop::clear_leftovers(&build.join("work"), |name| name.parse().ok());
}

/// Progress lines inside a job: one at about every tenth of its points, for jobs of 50 points or more.
fn progress_every(points: usize) -> Option<usize> {
    (points >= 50).then(|| points.div_ceil(10))
}

/// Runs every point of the job in one ngspice process inside its folder, which is emptied first.
pub fn run(job: &Job, progress: &(dyn Fn(&str) + Sync)) -> Result<Ran, String> {
    let points = &job.points;
    if points.is_empty() {
        return Ok(Ran::default());
    }
    if points.len() != job.resistances.len() {
        return Err(format!("{}: {} resistances for {} points", job.label, job.resistances.len(), points.len()));
    }
    let folder = &job.folder;
    if folder.exists() {
        fs::remove_dir_all(folder).map_err(|error| format!("{}: {}", folder.display(), error))?;
    }
    fs::create_dir_all(folder).map_err(|error| format!("{}: {}", folder.display(), error))?;

    let mut fragments = Vec::new();
    let mut expected = Vec::new();
    let mut input_times = Vec::new();
    for (index, (point, resistance)) in points.iter().zip(&job.resistances).enumerate() {
        let rendered = render::render_with(job.templates, job.driver, job.levels, point, index, *resistance)?;
        fragments.push(rendered.fragment);
        expected.push(rendered.expected);
        input_times.push(rendered.input_time);
    }
    // ngspice's elapsed time after loading and after the last point splits the CPU time of the job
    fragments.insert(0, TIMING.to_string());
    fragments.push(TIMING.to_string());
    let deck = render::deck_with(job.templates, job.driver, &fragments)?;
    let deck_path = folder.join("deck.sp");
    let write = |name: &str, text: &str| {
        fs::write(folder.join(name), text).map_err(|error| format!("{}/{}: {}", folder.display(), name, error))
    };
    write(".spiceinit", SPICEINIT)?;
    write("header.sp", &header(job.setup, job.corner)?)?;
    write("cell.sp", &job.driver.subcircuit.text)?;
    write("deck.sp", &deck)?;

    // stdout and stderr share one line-buffered pipe, so that ngspice's measure errors (on stderr)
    // land inside the point that they belong to
    let log_path = folder.join("ngspice.log");
    let mut log = fs::File::create(&log_path).map_err(|error| format!("{}: {}", log_path.display(), error))?;
    let mut command = Command::new("sh");
    command
        .args(["-c", "exec stdbuf -oL -eL ngspice -b deck.sp 2>&1"])
        .current_dir(folder)
        .env("HOME", folder)
        .env("OMP_NUM_THREADS", "1")
        .env_remove("SPICE_USERINIT_DIR")
        .env_remove("SPICE_LIB_DIR")
        .env_remove("SPICE_SCRIPTS")
        .stdin(Stdio::null())
        .stdout(Stdio::piped());
    let mut child = stop::spawn(&mut command)
        .map_err(|error| format!("{}: cannot start ngspice: {}", deck_path.display(), error))?;
    let stdout = child.stdout.take().expect("stdout is piped");

    // the child is reaped whatever the reading gave, so that no failed job leaves a zombie
    let every = progress_every(points.len());
    let mut bytes = Vec::new();
    let mut clean = true;
    let read = copy_output(BufReader::new(stdout), &mut log, &mut bytes, |done, gap, block| {
        if every.is_some_and(|every| done % every == 0 && done < points.len()) {
            progress(&format!("{}: {} of {} points", job.label, done, points.len()));
        }

        // text outside the points that the read of the whole output would refuse stops early outcomes
        clean = clean && gap_reads(gap, &deck_path);
        if !clean {
            return;
        }
        if let Some(finished) = job.finished {
            if let Some(outcome) = done
                .checked_sub(1)
                .and_then(|index| early_outcome(job, &expected, &input_times, index, block, &deck_path))
            {
                finished(done - 1, &outcome);
            }
        }
    })
    .map_err(|error| format!("{}: reading ngspice output: {}", log_path.display(), error));
    let (status, cpu) =
        reap(&mut child).map_err(|error| format!("{}: waiting for ngspice: {}", deck_path.display(), error))?;
    read?;
    let text = String::from_utf8_lossy(&bytes).into_owned();
    if !status.success() {
        return Err(format!("{}: ngspice exited with {}; see {}", deck_path.display(), status, log_path.display()));
    }

    let records = measure::read(&text, &expected, &deck_path, job.lenient).map_err(|error| error.to_string())?;
    if records.len() != points.len() {
        return Err(format!("{}: {} records for {} points", deck_path.display(), records.len(), points.len()));
    }
    let mut outcomes = Vec::new();
    for ((record, (point, wanted)), input_time) in
        records.into_iter().zip(points.iter().zip(&expected)).zip(input_times)
    {
        if record.point != wanted.point {
            return Err(format!("{}: record {} arrived for point {}", deck_path.display(), record.point, wanted.point));
        }
        stimulus_check(&deck_path, point, wanted.point, input_time, &record.values)?;
        outcomes.push(Outcome { point: *point, values: record.values, failed: record.failed });
    }
    let timing = measure::timing(&text, &deck_path).map_err(|error| error.to_string())?;
    Ok(Ran {
        outcomes,
        fresh: vec![true; points.len()],
        cpu,
        load_cpu: cpu * timing.load_share(),
        processes: 1,
        simulated: points.len(),
    })
}

/// Whether text between points (or before the first) passes the read of the whole output.
fn gap_reads(gap: &[u8], deck: &Path) -> bool {
    gap.iter().all(u8::is_ascii_whitespace)
        || std::str::from_utf8(gap).is_ok_and(|gap| measure::parse(&format!("{}zd_done\n", gap), deck).is_ok())
}

/// One point's outcome from its own block of output, checked as the whole output will be, or
/// nothing where the block does not check out; the read of the whole output then gives the error.
fn early_outcome(
    job: &Job,
    expected: &[measure::Expected],
    input_times: &[f64],
    index: usize,
    block: &[u8],
    deck: &Path,
) -> Option<Outcome> {
    let wanted = expected.get(index)?;
    let text = std::str::from_utf8(block).ok()?;
    let record = measure::read_one(text, wanted, deck, job.lenient).ok()?;
    let point = job.points[index];
    stimulus_check(deck, &point, wanted.point, input_times[index], &record.values).ok()?;
    Some(Outcome { point, values: record.values, failed: record.failed })
}

/// Copies ngspice's output to the log and to `bytes`, and calls `point_done` at each point's end
/// marker with the count of points finished so far, the output between the previous point's end
/// marker and this point's start marker, and the output of this point.
fn copy_output(
    mut reader: impl BufRead,
    log: &mut impl Write,
    bytes: &mut Vec<u8>,
    mut point_done: impl FnMut(usize, &[u8], &[u8]),
) -> std::io::Result<()> {
    let mut done = 0;
    let mut start = 0;
    let mut end = 0;
    let mut line = Vec::new();
    loop {
        line.clear();
        if reader.read_until(b'\n', &mut line)? == 0 {
            return Ok(());
        }
        log.write_all(&line)?;
        if line.starts_with(b"zd_point ") {
            start = bytes.len();
        }
        bytes.extend_from_slice(&line);
        if line.starts_with(b"zd_end ") {
            done += 1;
            point_done(done, &bytes[end..start], &bytes[start..]);
            end = bytes.len();
        }
    }
}

/// Waits for the child and returns its exit status with its user plus system CPU seconds.
fn reap(child: &mut Child) -> std::io::Result<(ExitStatus, f64)> {
    let pid = child.id() as libc::pid_t;
    loop {
        // SAFETY: siginfo is plain data that waitid fills; WNOWAIT leaves the child unreaped
        let mut info: libc::siginfo_t = unsafe { std::mem::zeroed() };
        // SAFETY: valid pointer to a local, and pid names a child of this process
        if unsafe { libc::waitid(libc::P_PID, pid as libc::id_t, &mut info, libc::WEXITED | libc::WNOWAIT) } == 0 {
            break;
        }
        let error = std::io::Error::last_os_error();
        if error.kind() != std::io::ErrorKind::Interrupted {
            return Err(error);
        }
    }
    let _children = stop::forget(child.id());
    let mut status: libc::c_int = 0;
    // SAFETY: rusage is plain data that wait4 fills; the pid is our own unreaped child
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    loop {
        // SAFETY: valid pointers to locals, and pid names a child of this process
        let reaped = unsafe { libc::wait4(pid, &mut status, 0, &mut usage) };
        if reaped == pid {
            break;
        }
        let error = std::io::Error::last_os_error();
        if error.kind() != std::io::ErrorKind::Interrupted {
            return Err(error);
        }
    }
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    Ok((ExitStatus::from_raw(status), seconds(usage.ru_utime) + seconds(usage.ru_stime)))
}

/// The input's own threshold-to-threshold time must be the requested one, because a fragment
/// whose parameters did not take would still give plausible delays.
fn stimulus_check(
    deck: &Path,
    point: &Point,
    index: usize,
    wanted: f64,
    values: &BTreeMap<String, f64>,
) -> Result<(), String> {
    let tin =
        values.get("zd_tin").copied().ok_or_else(|| format!("{}: point {} has no zd_tin", deck.display(), index))?;
    if (tin - wanted).abs() > 1e-4 * wanted + 1e-15 {
        return Err(format!(
            "{}: point {} ({}): the input ramp measured {} s between its thresholds, {} s was requested",
            deck.display(),
            index,
            point.label(),
            tin,
            wanted
        ));
    }
    Ok(())
}

pub struct Timer(Instant);

impl Timer {
    pub fn start() -> Timer {
        Timer(Instant::now())
    }

    pub fn seconds(&self) -> f64 {
        self.0.elapsed().as_secs_f64()
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::common::{ArcKind, Edge};
    use crate::simulate::bench::{Kind, Point};

    fn arc(transition: f64) -> Point {
        Point {
            kind: Kind::Arc(ArcKind::ThreeStateEnable),
            edge: Edge::Rise,
            transition,
            load: 5e-15,
            applied: 1e-15,
            pull: 0.0,
        }
    }

    fn tin(value: f64) -> BTreeMap<String, f64> {
        [("zd_tin".to_string(), value)].into_iter().collect()
    }

    #[test]
    fn input_ramp_just_inside_and_just_past_the_bound() {
        let deck = Path::new("deck.sp");
        let wanted = 100e-12;
        for sign in [1.0, -1.0] {
            let inside = wanted * (1.0 + sign * 0.99e-4);
            let past = wanted * (1.0 + sign * 1.01e-4) + sign * 1e-15;
            assert!(stimulus_check(deck, &arc(wanted), 0, wanted, &tin(inside)).is_ok());
            assert!(stimulus_check(deck, &arc(wanted), 0, wanted, &tin(past)).is_err());
        }
    }

    #[test]
    fn output_is_copied_and_points_counted_at_their_end_markers() {
        let text = "zd_point 0 kind=x\nzd_end 0\nzd_point 1 kind=x\nzd_end 1\nzd_end_of_nothing\nzd_done\n";
        let mut log = Vec::new();
        let mut bytes = Vec::new();
        let mut counts = Vec::new();
        let text = format!("banner\n{}", text);
        copy_output(text.as_bytes(), &mut log, &mut bytes, |done, gap, block| {
            counts.push((done, String::from_utf8(gap.to_vec()).unwrap(), String::from_utf8(block.to_vec()).unwrap()))
        })
        .unwrap();
        assert_eq!(
            counts,
            [
                (1, "banner\n".to_string(), "zd_point 0 kind=x\nzd_end 0\n".to_string()),
                (2, String::new(), "zd_point 1 kind=x\nzd_end 1\n".to_string())
            ]
        );
        assert_eq!(log, text.as_bytes());
        assert_eq!(bytes, text.as_bytes());
    }

    #[test]
    fn text_between_points_reads_as_the_whole_output_would() {
        let deck = Path::new("deck.sp");
        assert!(gap_reads(b"", deck));
        assert!(gap_reads(b"\n  \n", deck));
        assert!(gap_reads(b"Circuit: * zone-drift bench for cell\nDoing analysis at TEMP = 25.000000\n", deck));
        assert!(gap_reads(b"Total elapsed time (seconds) = 0.150 \n", deck));
        assert!(!gap_reads(b"Error: unknown model sky130_fd_pr__nfet_01v8\n", deck));
        assert!(!gap_reads(b"zd_end 3\n", deck));
        assert!(!gap_reads(b"\xff\xfe\n", deck));
    }

    #[test]
    fn progress_every_tenth_of_jobs_from_fifty_points() {
        assert_eq!(progress_every(49), None);
        assert_eq!(progress_every(50), Some(5));
        assert_eq!(progress_every(781), Some(79));
    }

    #[test]
    fn missing_input_ramp_fails() {
        let error = stimulus_check(Path::new("deck.sp"), &arc(100e-12), 3, 100e-12, &BTreeMap::new()).unwrap_err();
        assert!(error.contains("point 3 has no zd_tin"), "{}", error);
    }

    #[test]
    fn header_sorts_options_and_adds_autostop() {
        let models = std::env::temp_dir().join(format!("zone-drift-header-{}.lib", std::process::id()));
        fs::write(&models, "* empty\n").unwrap();
        let setup = Setup::full(models.clone(), vec!["RELTOL=1e-3".to_string(), "abstol=1e-12".to_string()]);
        let corner = Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), temp: 25.0, vdd: 1.8 };
        let text = header(&setup, &corner).unwrap();
        fs::remove_file(&models).unwrap();
        assert!(text.contains(&format!(".lib \"{}\" tt\n.temp 25", models.display())), "{}", text);
        assert!(
            text.contains("\n.temp 25\n.param vdd=1.8\n.option abstol=1e-12 reltol=1e-3\n.option autostop\n"),
            "{}",
            text
        );
    }
}
