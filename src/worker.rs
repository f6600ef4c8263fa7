// Simulation workers

use crate::deck::Attempt;
use crate::measure;
use crate::ngspice::Session;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::VecDeque;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::{Arc, Mutex};

const RESULT_PREFIX: &str = "GUTS-RESULT ";

/// Line a worker prints when it stops on its own between runs
const ENDING: &str = "GUTS-ENDING";

/// Line a worker prints once its testbench is loaded, with the seconds taken
const LOADED_PREFIX: &str = "GUTS-LOADED ";

/// A testbench and the runs made on it in one session
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Job {
    pub name: String,
    pub deck: String,
    pub runs: Vec<RunRequest>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct RunRequest {
    pub id: usize,
    /// Tried in order until one measures; each later one is longer
    pub attempts: Vec<Attempt>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Outcome {
    pub id: usize,
    pub values: Option<Vec<f64>>,
    pub attempts_used: usize,
    pub error: Option<String>,
    /// Worker seconds from the run's first command to its values
    #[serde(default)]
    pub seconds: f64,
}

impl Outcome {
    fn failed(id: usize, attempts_used: usize, error: String) -> Outcome {
        Outcome { id, values: None, attempts_used, error: Some(error), seconds: 0.0 }
    }
}

/// Seconds spent by the pool's workers, summed over its calls
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Timing {
    /// Wall time of the calls
    pub wall: f64,
    /// Lifetime of every worker process
    pub workers: f64,
    /// Testbench loads, the model library's read included
    pub loads: f64,
    /// Runs, from the first alter to the measured values
    pub runs: f64,
    /// Worker processes that the calls kept busy at most
    pub slots: usize,
}

impl Timing {
    /// Share of worker time spent in runs
    pub fn run_share(&self) -> f64 {
        self.runs / self.workers
    }

    /// Run time over wall time times workers
    pub fn efficiency(&self) -> f64 {
        self.runs / (self.wall * self.slots as f64)
    }
}

/// Body of `guts worker`: read one job on stdin, answer each run on stdout
pub fn serve() -> Result<()> {
    let mut text = String::new();
    std::io::stdin().read_line(&mut text).context("reading the job")?;
    let job: Job = serde_json::from_str(&text).context("the job does not parse")?;
    let session = Session::start(false)?;
    let lines: Vec<String> = job.deck.lines().map(str::to_string).collect();
    let started = std::time::Instant::now();
    let loaded = session.circuit(&lines);
    let stdout = std::io::stdout();
    writeln!(stdout.lock(), "{LOADED_PREFIX}{}", started.elapsed().as_secs_f64())?;
    for run in &job.runs {
        let started = std::time::Instant::now();
        let mut outcome = match &loaded {
            Ok(()) => run_one(&session, run),
            Err(error) => Outcome::failed(run.id, 0, format!("the testbench did not load: {error:#}")),
        };
        outcome.seconds = started.elapsed().as_secs_f64();
        let mut lock = stdout.lock();
        writeln!(lock, "{RESULT_PREFIX}{}", serde_json::to_string(&outcome)?)?;
        lock.flush()?;

        // ngspice cannot go on after it asked to exit
        if let Some(error) = &outcome.error {
            if error.contains("asked to exit") {
                writeln!(lock, "{ENDING}")?;
                lock.flush()?;
                bail!("ngspice asked to exit: {error}");
            }
        }
    }
    Ok(())
}

fn run_one(session: &Session, run: &RunRequest) -> Outcome {
    let mut last_error = "the run has no attempt".to_string();
    for (number, attempt) in run.attempts.iter().enumerate() {
        match try_attempt(session, attempt) {
            Ok(Ok(values)) => {
                return Outcome { id: run.id, values: Some(values), attempts_used: number + 1, error: None, seconds: 0.0 }
            }
            Ok(Err(miss)) => {
                last_error = miss.reason.clone();
                if !miss.retry {
                    return Outcome::failed(run.id, number + 1, last_error);
                }
            }
            Err(error) => return Outcome::failed(run.id, number + 1, format!("{error:#}")),
        }
    }
    Outcome::failed(run.id, run.attempts.len(), format!("no attempt measured: {last_error}"))
}

fn try_attempt(session: &Session, attempt: &Attempt) -> Result<Result<Vec<f64>, measure::Miss>> {
    for command in &attempt.commands {
        session.command(command)?;
    }
    let waves = session.analyse(&attempt.analysis, &attempt.measure.vectors());
    session.command("destroy all")?;
    measure::apply(&attempt.measure, &waves?)
}

/// Split jobs so that every worker has one, while each keeps enough runs to
/// be worth the model library's load
pub fn balance(mut jobs: Vec<Job>, workers: usize, least_runs: usize) -> Vec<Job> {
    while jobs.len() < workers {
        let Some((largest, _)) = jobs.iter().enumerate().max_by_key(|(_, job)| job.runs.len()) else {
            break;
        };
        if jobs[largest].runs.len() < 2 * least_runs {
            break;
        }
        let job = jobs.remove(largest);
        let half = job.runs.len() / 2;
        let (first, second) = job.runs.split_at(half);
        jobs.push(Job { name: format!("{}.a", job.name), deck: job.deck.clone(), runs: first.to_vec() });
        jobs.push(Job { name: format!("{}.b", job.name), deck: job.deck, runs: second.to_vec() });
    }
    jobs
}

/// Run jobs on worker processes, each in its own run folder
pub struct Pool {
    pub workers: usize,
    pub folder: PathBuf,
    pub program: PathBuf,
    timing: Mutex<Timing>,
}

impl Pool {
    pub fn new(workers: usize, folder: &Path) -> Result<Pool> {
        let program = std::env::current_exe().context("finding the guts executable")?;
        Ok(Pool::with_program(workers, folder, &program))
    }

    /// A pool whose workers are another guts executable (tests)
    pub fn with_program(workers: usize, folder: &Path, program: &Path) -> Pool {
        Pool {
            workers: workers.max(1),
            folder: folder.to_path_buf(),
            program: program.to_path_buf(),
            timing: Mutex::new(Timing::default()),
        }
    }

    /// Seconds spent by the workers of every call so far
    pub fn timing(&self) -> Timing {
        *self.timing.lock().unwrap()
    }

    /// Outcomes of every run of every job, in run order a job. Each outcome
    /// is also handed to `keep` as it arrives, so an interrupted call keeps
    /// what it had simulated.
    pub fn run(&self, jobs: Vec<Job>, label: &str, keep: &(dyn Fn(&Outcome) -> Result<()> + Sync)) -> Result<Vec<Outcome>> {
        let total: usize = jobs.iter().map(|job| job.runs.len()).sum();
        let jobs = balance(jobs, self.workers, 24);
        let started = std::time::Instant::now();
        let slots = self.workers.min(jobs.len());
        let spent = Arc::new(Mutex::new(Timing::default()));
        let queue = Arc::new(Mutex::new(VecDeque::from(jobs)));
        let results = Arc::new(Mutex::new(Vec::new()));
        let done = Arc::new(Mutex::new(0usize));
        std::fs::create_dir_all(&self.folder)?;

        std::thread::scope(|scope| -> Result<()> {
        let mut handles = Vec::new();
        for slot in 0..self.workers {
            let queue = Arc::clone(&queue);
            let results = Arc::clone(&results);
            let done = Arc::clone(&done);
            let spent = Arc::clone(&spent);
            let folder = self.folder.join(format!("worker-{slot}"));
            let program = self.program.clone();
            let label = label.to_string();
            handles.push(scope.spawn(move || -> Result<()> {
                std::fs::create_dir_all(&folder)?;
                loop {
                    let Some(job) = queue.lock().unwrap().pop_front() else { return Ok(()) };
                    let outcomes = run_job(&program, &folder, job, &spent, &|outcome: &Outcome| {
                        keep(outcome)?;
                        let mut done = done.lock().unwrap();
                        *done += 1;
                        if *done % 100 == 0 || *done == total {
                            eprintln!("  {label}: {} of {total} runs", *done);
                        }
                        Ok(())
                    })?;
                    results.lock().unwrap().extend(outcomes);
                }
            }));
        }
        for handle in handles {
            handle.join().map_err(|_| anyhow::anyhow!("a worker thread panicked"))??;
        }
        Ok(())
        })?;
        let mut outcomes = Arc::try_unwrap(results).unwrap().into_inner().unwrap();
        outcomes.sort_by_key(|outcome| outcome.id);

        // add this call's seconds to the pool's
        let spent = *spent.lock().unwrap();
        let mut timing = self.timing.lock().unwrap();
        timing.wall += started.elapsed().as_secs_f64();
        timing.workers += spent.workers;
        timing.loads += spent.loads;
        timing.runs += spent.runs;
        timing.slots = timing.slots.max(slots);
        Ok(outcomes)
    }
}

/// Run one job, replacing the worker whenever it ends early. The run that
/// was under way when a worker ended is recorded as failed.
fn run_job(
    program: &Path,
    folder: &Path,
    job: Job,
    spent: &Mutex<Timing>,
    progress: &dyn Fn(&Outcome) -> Result<()>,
) -> Result<Vec<Outcome>> {
    let mut outcomes = Vec::new();
    let mut remaining = job.runs.clone();
    while !remaining.is_empty() {
        let request = Job { name: job.name.clone(), deck: job.deck.clone(), runs: remaining.clone() };
        let log = std::fs::OpenOptions::new()
            .create(true)
            .append(true)
            .open(folder.join("worker.log"))
            .context("opening the worker log")?;
        let started = std::time::Instant::now();
        let mut child = Command::new(program)
            .arg("worker")
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::from(log))
            .spawn()
            .with_context(|| format!("starting a worker from {}", program.display()))?;
        {
            let mut stdin = child.stdin.take().context("worker has no stdin")?;
            writeln!(stdin, "{}", serde_json::to_string(&request)?)?;
        }
        let stdout = child.stdout.take().context("worker has no stdout")?;
        let mut answered = 0;
        let mut ending = false;
        for line in BufReader::new(stdout).lines() {
            let line = line.context("reading a worker's answer")?;
            ending |= line == ENDING;
            if let Some(seconds) = line.strip_prefix(LOADED_PREFIX) {
                let seconds: f64 = seconds.trim().parse().context("a worker's load time does not parse")?;
                spent.lock().unwrap().loads += seconds;
                continue;
            }
            let Some(body) = line.strip_prefix(RESULT_PREFIX) else { continue };
            let outcome: Outcome = serde_json::from_str(body).context("a worker's answer does not parse")?;
            let expected = remaining[answered].id;
            if outcome.id != expected {
                bail!("a worker answered run {} where run {expected} was due", outcome.id);
            }
            spent.lock().unwrap().runs += outcome.seconds;
            progress(&outcome)?;
            outcomes.push(outcome);
            answered += 1;
        }
        let status = child.wait().context("waiting for a worker")?;
        spent.lock().unwrap().workers += started.elapsed().as_secs_f64();
        remaining.drain(..answered);
        if remaining.is_empty() || ending {
            continue;
        }

        // record the run under way as failed and replace the worker
        let lost = remaining.remove(0);
        let outcome = Outcome::failed(lost.id, 0, format!("the worker ended ({status}) during this run"));
        progress(&outcome)?;
        outcomes.push(outcome);
    }
    Ok(outcomes)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn job(name: &str, runs: usize) -> Job {
        Job {
            name: name.into(),
            deck: String::new(),
            runs: (0..runs).map(|id| RunRequest { id, attempts: Vec::new() }).collect(),
        }
    }

    #[test]
    fn batches_split_only_for_idle_workers() {
        println!("batches split while workers would idle, never below the least size");
        let split = balance(vec![job("a", 100), job("b", 30)], 4, 24);
        assert_eq!(split.len(), 4, "a splits into 50 and 50, then one 50 into 25 and 25");
        assert!(split.iter().any(|job| job.name == "b" && job.runs.len() == 30), "b is under twice the least size");

        // halves that would fall under the least size stay whole
        let split = balance(vec![job("a", 100), job("b", 30)], 4, 26);
        assert_eq!(split.len(), 3);
        assert_eq!(split.iter().map(|job| job.runs.len()).sum::<usize>(), 130);

        // as many batches as workers: nothing splits
        let kept = balance(vec![job("a", 100), job("b", 100)], 2, 24);
        assert_eq!(kept.len(), 2);

        // the largest batch splits first, in either order
        for jobs in [vec![job("small", 50), job("large", 200)], vec![job("large", 200), job("small", 50)]] {
            let split = balance(jobs, 3, 24);
            assert!(split.iter().any(|job| job.name == "small" && job.runs.len() == 50));
            assert_eq!(split.iter().filter(|job| job.name.starts_with("large")).count(), 2);
        }
    }
}
