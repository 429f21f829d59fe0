use std::collections::BTreeSet;
use std::fs;
use std::path::Path;
use std::process::{Child, Command};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::{Mutex, MutexGuard, RwLock};

static STOPPING: AtomicBool = AtomicBool::new(false);
static CHILDREN: Mutex<BTreeSet<u32>> = Mutex::new(BTreeSet::new());

/// Held shared while an output file or a cache entry is written, and taken whole by a stop.
static WRITING: RwLock<()> = RwLock::new(());

fn signals() -> libc::sigset_t {
    // SAFETY: sigemptyset and sigaddset only fill the local set
    unsafe {
        let mut set: libc::sigset_t = std::mem::zeroed();
        libc::sigemptyset(&mut set);
        libc::sigaddset(&mut set, libc::SIGINT);
        libc::sigaddset(&mut set, libc::SIGTERM);
        set
    }
}

/// Blocks SIGINT and SIGTERM in this thread and every thread started after it, and starts the
/// thread that takes them. Must be called before any other thread is started.
pub fn install() -> Result<(), String> {
    let set = signals();
    // SAFETY: the set is valid, and the old mask is not wanted
    let status = unsafe { libc::pthread_sigmask(libc::SIG_BLOCK, &set, std::ptr::null_mut()) };
    if status != 0 {
        return Err(format!("cannot block SIGINT and SIGTERM: error {}", status));
    }
    std::thread::Builder::new()
        .name("stop".to_string())
        .spawn(move || loop {
            let mut signal: libc::c_int = 0;
            // SAFETY: both pointers are valid for the call
            if unsafe { libc::sigwait(&set, &mut signal) } == 0 {
                stop(signal);
            }
        })
        .map_err(|error| format!("cannot start the signal thread: {}", error))?;
    Ok(())
}

/// Ends every ngspice of this process once no cache entry is half written, then exits.
fn stop(signal: libc::c_int) -> ! {
    STOPPING.store(true, Ordering::SeqCst);
    let _writing = WRITING.write().unwrap_or_else(|poisoned| poisoned.into_inner());
    let children = CHILDREN.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    for &pid in children.iter() {
        // SAFETY: each pid is a child that this process has not reaped yet
        unsafe { libc::kill(pid as libc::pid_t, libc::SIGKILL) };
    }
    let name = if signal == libc::SIGINT { "SIGINT" } else { "SIGTERM" };
    eprintln!(
        "zone-drift: {}: stopped {} ngspice processes; every finished point is in the cache",
        name,
        children.len()
    );
    std::process::exit(128 + signal);
}

pub fn stopping() -> bool {
    STOPPING.load(Ordering::SeqCst)
}

/// Starts the command with SIGINT and SIGTERM unblocked and registers it, unless a stop has begun.
pub fn spawn(command: &mut Command) -> std::io::Result<Child> {
    use std::os::unix::process::CommandExt;
    let mut children = CHILDREN.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    if stopping() {
        return Err(std::io::Error::new(std::io::ErrorKind::Interrupted, "zone-drift is stopping"));
    }
    // SAFETY: the closure runs in the child between fork and exec and only calls pthread_sigmask and setpgid
    unsafe {
        command.pre_exec(|| {
            let set = signals();
            libc::pthread_sigmask(libc::SIG_UNBLOCK, &set, std::ptr::null_mut());
            // a group of its own, so that a Ctrl-C at the terminal reaches zone-drift alone and
            // the stop decides what ends
            libc::setpgid(0, 0);
            Ok(())
        });
    }
    let child = command.spawn()?;
    children.insert(child.id());
    Ok(child)
}

/// Forgets a child that has exited but is not reaped yet. The caller reaps it while holding the
/// guard, so that a stop never signals a pid that the system has given to another process.
pub fn forget(pid: u32) -> MutexGuard<'static, BTreeSet<u32>> {
    let mut children = CHILDREN.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    children.remove(&pid);
    children
}

/// Whether a process of this pid still runs.
pub fn alive(pid: u32) -> bool {
    // SAFETY: signal 0 only asks whether the process exists
    pid == std::process::id() || unsafe { libc::kill(pid as libc::pid_t, 0) } == 0
}

/// Writes a file under the temporary name and renames it into place, so that no reader sees
/// half of it, unless a stop has begun.
pub fn replace(path: &Path, temporary: &Path, text: &str) -> Result<(), String> {
    guarded(|| {
        fs::write(temporary, text).map_err(|error| format!("{}: {}", temporary.display(), error))?;
        fs::rename(temporary, path).map_err(|error| format!("{}: {}", path.display(), error))
    })
}

/// Removes every file or folder in `folder` whose name gives no pid or the pid of a process
/// that no longer runs, and leaves those of live processes alone.
pub fn clear_leftovers(folder: &Path, pid_of: impl Fn(&str) -> Option<u32>) {
    let Ok(listing) = fs::read_dir(folder) else {
        return;
    };
    for entry in listing.flatten() {
        if pid_of(&entry.file_name().to_string_lossy()).is_some_and(alive) {
            continue;
        }
        let path = entry.path();
        let _ = if path.is_dir() { fs::remove_dir_all(&path) } else { fs::remove_file(&path) };
    }
}

/// Runs a write of an output file unless a stop has begun, and keeps a stop from exiting half
/// way through it.
pub fn guarded<T>(write: impl FnOnce() -> Result<T, String>) -> Result<T, String> {
    let _writing = WRITING.read().unwrap_or_else(|poisoned| poisoned.into_inner());
    if stopping() {
        return Err("zone-drift is stopping".to_string());
    }
    write()
}
