use std::collections::VecDeque;
use std::sync::{Condvar, Mutex};

use crate::simulate::bench::Outcome;
use crate::simulate::job::{self, Job, Ran};

/// Least estimated transient work of one piece of a split job, in model loads.
pub const LOADS_PER_PIECE: f64 = 3.0;

/// What a job is for, which decides what its CPU time teaches the pool.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    /// a short job whose CPU time is mostly the model load
    Setup,
    /// transient points
    Work,
}

#[derive(Debug, Default)]
struct State {
    running: usize,
    /// tickets of processes that wait for a worker, first come first served
    queue: VecDeque<u64>,
    next_ticket: u64,
    setup_cpu: f64,
    setup_jobs: usize,
    work_cpu: f64,
    work_load: f64,
    work_points: usize,
}

impl State {
    fn model_load(&self) -> Option<f64> {
        (self.setup_jobs > 0).then(|| self.setup_cpu / self.setup_jobs as f64)
    }

    /// Transient seconds per point, with the load of every job taken off.
    fn per_point(&self) -> Option<f64> {
        self.model_load()?;
        (self.work_points > 0).then(|| ((self.work_cpu - self.work_load) / self.work_points as f64).max(0.0))
    }
}

/// Pieces that a job is split into: one, unless nothing else waits, other workers are idle and
/// each piece still gets `LOADS_PER_PIECE` model loads of transient work. A split that runs
/// beside waiting work would only add model loads.
pub fn pieces(points: usize, idle: usize, waiting: usize, model_load: Option<f64>, per_point: Option<f64>) -> usize {
    let (Some(load), Some(per_point)) = (model_load, per_point) else {
        return 1;
    };
    if waiting > 0 || idle < 2 || load <= 0.0 {
        return 1;
    }
    let affordable = (points as f64 * per_point / (LOADS_PER_PIECE * load)).floor() as usize;
    affordable.clamp(1, idle).min(points.max(1))
}

/// Point indices of each piece, dealt in turn so that slow and fast points spread evenly.
pub fn deal(points: usize, pieces: usize) -> Vec<Vec<usize>> {
    let mut dealt = vec![Vec::new(); pieces.max(1)];
    for index in 0..points {
        dealt[index % pieces.max(1)].push(index);
    }
    dealt
}

/// Stored points that a pool takes before it simulates, as the cache keeps them.
pub trait Store: Sync {
    fn run(&self, pool: &Pool, job: Job, role: Role) -> Result<Ran, String>;
}

/// One pool of ngspice workers for a whole command: jobs of every cell and corner wait in one queue.
pub struct Pool<'a> {
    workers: usize,
    progress: &'a (dyn Fn(&str) + Sync),
    state: Mutex<State>,
    turn: Condvar,
    cache: Option<&'a dyn Store>,
}

impl<'a> Pool<'a> {
    pub fn new(workers: usize, progress: &'a (dyn Fn(&str) + Sync)) -> Result<Pool<'a>, String> {
        if workers == 0 {
            return Err("-j 0: at least one job".to_string());
        }
        Ok(Pool { workers, progress, state: Mutex::new(State::default()), turn: Condvar::new(), cache: None })
    }

    /// Takes stored points from the cache and stores every point simulated.
    pub fn with_cache(self, cache: &'a dyn Store) -> Pool<'a> {
        Pool { cache: Some(cache), ..self }
    }

    pub fn workers(&self) -> usize {
        self.workers
    }

    pub fn progress(&self, line: &str) {
        (self.progress)(line)
    }

    fn lock(&self) -> std::sync::MutexGuard<'_, State> {
        self.state.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    fn acquire(&self) {
        let mut state = self.lock();
        let ticket = state.next_ticket;
        state.next_ticket += 1;
        state.queue.push_back(ticket);
        while !(state.queue.front() == Some(&ticket) && state.running < self.workers) {
            state = self.turn.wait(state).unwrap_or_else(|poisoned| poisoned.into_inner());
        }
        state.queue.pop_front();
        state.running += 1;
        self.turn.notify_all();
    }

    fn release(&self, role: Role, points: usize, ran: Option<&Ran>) {
        let mut state = self.lock();
        state.running -= 1;
        if let Some(ran) = ran {
            match role {
                Role::Setup => {
                    state.setup_cpu += ran.load_cpu;
                    state.setup_jobs += 1;
                }
                Role::Work => {
                    state.work_cpu += ran.cpu;
                    state.work_load += ran.load_cpu;
                    state.work_points += points;
                }
            }
        }
        self.turn.notify_all();
    }

    fn run_one(&self, job: &Job, role: Role) -> Result<Ran, String> {
        self.acquire();
        let result = job::run(job, self.progress);
        self.release(role, job.points.len(), result.as_ref().ok());
        result
    }

    /// Runs the job through the cache where the pool has one.
    pub fn run(&self, job: Job, role: Role) -> Result<Ran, String> {
        match self.cache {
            Some(cache) => cache.run(self, job, role),
            None => self.simulate(job, role),
        }
    }

    /// Runs the job, split over several processes when the pool would otherwise idle.
    /// Outcomes come back in point order, so a split never changes a result.
    pub fn simulate(&self, job: Job, role: Role) -> Result<Ran, String> {
        let count = {
            let state = self.lock();
            let idle = self.workers.saturating_sub(state.running);
            pieces(job.points.len(), idle, state.queue.len(), state.model_load(), state.per_point())
        };
        if count <= 1 || role == Role::Setup {
            return self.run_one(&job, role);
        }
        self.run_split(job, role, count)
    }

    /// Runs the job as `count` processes, its points dealt in turn, and puts the outcomes back
    /// in point order.
    pub fn run_split(&self, job: Job, role: Role, count: usize) -> Result<Ran, String> {
        let dealt = deal(job.points.len(), count);
        let count = dealt.len();
        let parent = job.finished;
        let callbacks: Vec<Box<dyn Fn(usize, &Outcome) + Sync + '_>> = dealt
            .iter()
            .map(|indices| {
                Box::new(move |index: usize, outcome: &Outcome| {
                    if let Some(finished) = parent {
                        finished(indices[index], outcome);
                    }
                }) as Box<dyn Fn(usize, &Outcome) + Sync + '_>
            })
            .collect();
        let jobs: Vec<Job> = dealt
            .iter()
            .enumerate()
            .map(|(piece, indices)| Job {
                label: format!("{} piece {} of {}", job.label, piece + 1, count),
                folder: job.folder.with_file_name(format!(
                    "{}.{}",
                    job.folder.file_name().map_or_else(|| "job".into(), |name| name.to_string_lossy()),
                    piece + 1
                )),
                setup: job.setup,
                templates: job.templates,
                corner: job.corner,
                driver: job.driver,
                levels: job.levels,
                points: indices.iter().map(|&index| job.points[index]).collect(),
                resistances: indices.iter().map(|&index| job.resistances[index]).collect(),
                lenient: job.lenient,
                finished: Some(callbacks[piece].as_ref()),
            })
            .collect();
        self.progress(&format!("{}: {} points split over {} processes", job.label, job.points.len(), count));
        let results: Vec<Result<Ran, String>> = std::thread::scope(|scope| {
            let handles: Vec<_> = jobs.iter().map(|piece| scope.spawn(move || self.run_one(piece, role))).collect();
            handles
                .into_iter()
                .map(|handle| handle.join().unwrap_or_else(|_| Err("a job thread panicked".to_string())))
                .collect()
        });

        let mut merged: Vec<Option<Outcome>> = vec![None; job.points.len()];
        let mut fresh = vec![false; job.points.len()];
        let mut ran = Ran::default();
        let mut errors = Vec::new();
        for (indices, result) in dealt.iter().zip(results) {
            match result {
                Ok(piece) => {
                    ran.add_cost(&piece);
                    for ((&index, outcome), was_fresh) in indices.iter().zip(piece.outcomes).zip(piece.fresh) {
                        merged[index] = Some(outcome);
                        fresh[index] = was_fresh;
                    }
                }
                Err(message) => errors.push(message),
            }
        }
        if !errors.is_empty() {
            return Err(errors.join("\n"));
        }
        ran.outcomes =
            merged.into_iter().map(|outcome| outcome.expect("every piece returned all its points")).collect();
        ran.fresh = fresh;
        Ok(ran)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn no_split_without_estimates_or_with_waiting_work() {
        assert_eq!(pieces(800, 8, 0, None, Some(0.1)), 1);
        assert_eq!(pieces(800, 8, 0, Some(3.0), None), 1);
        assert_eq!(pieces(800, 8, 1, Some(3.0), Some(0.1)), 1);
        assert_eq!(pieces(800, 1, 0, Some(3.0), Some(0.1)), 1);
        assert_eq!(pieces(800, 0, 0, Some(3.0), Some(0.1)), 1);
    }

    #[test]
    fn each_piece_keeps_three_model_loads_of_work() {
        // 800 points at 0.1 s are 80 s, and 80 / 9 s allows 8 pieces
        assert_eq!(pieces(800, 8, 0, Some(3.0), Some(0.1)), 8);
        assert_eq!(pieces(800, 4, 0, Some(3.0), Some(0.1)), 4);
        // 180 points give 18 s, just past two pieces of 9 s
        assert_eq!(pieces(180, 8, 0, Some(3.0), Some(0.1)), 2);
        // 179 points give 17.9 s, one piece
        assert_eq!(pieces(179, 8, 0, Some(3.0), Some(0.1)), 1);
    }

    #[test]
    fn pieces_never_outnumber_points() {
        assert_eq!(pieces(3, 8, 0, Some(0.001), Some(10.0)), 3);
    }

    #[test]
    fn dealing_keeps_every_point_once_in_order() {
        let dealt = deal(7, 3);
        assert_eq!(dealt, vec![vec![0, 3, 6], vec![1, 4], vec![2, 5]]);
        let mut all: Vec<usize> = dealt.concat();
        all.sort();
        assert_eq!(all, (0..7).collect::<Vec<usize>>());
    }

    #[test]
    fn per_point_takes_off_the_load_of_each_job() {
        let state = State {
            setup_cpu: 6.0,
            setup_jobs: 2,
            work_cpu: 33.0,
            work_load: 6.0,
            work_points: 300,
            ..State::default()
        };
        assert_eq!(state.model_load(), Some(3.0));
        assert!((state.per_point().unwrap() - 0.09).abs() < 1e-12);
        assert_eq!(State { work_cpu: 33.0, work_points: 300, ..State::default() }.per_point(), None);
    }
}
