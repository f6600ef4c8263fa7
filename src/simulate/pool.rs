// Worker pool

use super::schedule::{Schedule, LEAST_SHARE};
use super::worker::{Job, Load, Outcome, RunRequest, ENDING, LOADED_PREFIX, RESULT_PREFIX};
use anyhow::{bail, Context, Result};
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::Mutex;
use std::time::Instant;

/// Most worker processes that `--jobs` may ask for
pub const MOST_WORKERS: usize = 256;

/// Seconds spent by the pool's workers, summed over its calls
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Timing {
    pub wall: f64,
    /// Lifetime of every worker process
    pub workers: f64,
    /// Testbench loads, the model library's read included
    pub loads: f64,
    /// Runs, from the first alter to the measured values
    pub runs: f64,
    /// Worker processes that the calls kept busy at most
    pub slots: usize,
    pub load_count: usize,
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

    fn add(&mut self, other: &Timing) {
        self.wall += other.wall;
        self.workers += other.workers;
        self.loads += other.loads;
        self.runs += other.runs;
        self.slots = self.slots.max(other.slots);
        self.load_count += other.load_count;
    }
}

/// A worker process with one testbench loaded
struct Process {
    child: Child,
    input: ChildStdin,
    output: std::io::Lines<BufReader<ChildStdout>>,
    started: Instant,
}

/// What a worker process answered to one run
enum Answer {
    Outcome { outcome: Outcome, ending: bool },
    Ended(String),
}

impl Process {
    /// Start a worker on a testbench and wait until it is loaded, or say how
    /// it ended before that
    fn start(
        program: &Path,
        folder: &Path,
        name: &str,
        deck: &str,
        timing: &mut Timing,
    ) -> Result<Result<Process, String>> {
        // append to the worker log
        let log = std::fs::OpenOptions::new()
            .create(true)
            .append(true)
            .open(folder.join("worker.log"))
            .context("opening the worker log")?;

        // start the worker process
        let started = Instant::now();
        let mut child = Command::new(program)
            .arg("worker")
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::from(log))
            .spawn()
            .with_context(|| format!("starting a worker from {}", program.display()))?;

        // send the testbench
        let mut input = child.stdin.take().context("worker has no stdin")?;
        let output = BufReader::new(child.stdout.take().context("worker has no stdout")?).lines();
        let load = Load { name: name.to_string(), deck: deck.to_string() };
        let written = writeln!(input, "{}", serde_json::to_string(&load)?).and_then(|()| input.flush());
        let mut process = Process { child, input, output, started };
        if written.is_err() {
            return Ok(Err(process.finish(timing)));
        }

        // wait until it is loaded
        timing.load_count += 1;
        loop {
            match process.output.next() {
                Some(line) => {
                    let line = line.context("reading a worker's answer")?;
                    if let Some(seconds) = line.strip_prefix(LOADED_PREFIX) {
                        timing.loads += seconds.trim().parse::<f64>().context("a worker's load time does not parse")?;
                        return Ok(Ok(process));
                    }
                }
                None => return Ok(Err(process.finish(timing))),
            }
        }
    }

    /// Send one run and read its answer
    fn run(&mut self, request: &RunRequest) -> Result<Answer> {
        // send the request
        if writeln!(self.input, "{}", serde_json::to_string(request)?).and_then(|()| self.input.flush()).is_err() {
            return Ok(Answer::Ended("the worker had ended".into()));
        }

        // read up to its result
        let mut ending = false;
        for line in self.output.by_ref() {
            let line = line.context("reading a worker's answer")?;
            ending |= line == ENDING;
            let Some(body) = line.strip_prefix(RESULT_PREFIX) else { continue };
            let outcome: Outcome = serde_json::from_str(body).context("a worker's answer does not parse")?;
            if outcome.id != request.id {
                bail!("a worker answered run {} where run {} was due", outcome.id, request.id);
            }
            return Ok(Answer::Outcome { outcome, ending });
        }
        Ok(Answer::Ended("the worker ended during this run".into()))
    }

    /// Close the worker's input, wait for it and say how it ended
    fn finish(self, timing: &mut Timing) -> String {
        let Process { mut child, input, started, .. } = self;
        drop(input);
        let status =
            child.wait().map_or_else(|error| format!("could not be waited for: {error}"), |status| status.to_string());
        timing.workers += started.elapsed().as_secs_f64();
        status
    }
}

/// Run jobs on worker processes, each in its own run folder
pub struct Pool {
    pub workers: usize,
    pub folder: PathBuf,
    pub program: PathBuf,
    timing: Mutex<Timing>,
}

impl Pool {
    /// A pool whose workers run the given guts executable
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

    /// Outcomes of every run of every job, in run id order. Each outcome is
    /// also handed to `keep` as it arrives, so an interrupted call keeps
    /// what it had simulated.
    pub fn run(
        &self,
        jobs: Vec<Job>,
        label: &str,
        keep: &(dyn Fn(&Outcome) -> Result<()> + Sync),
    ) -> Result<Vec<Outcome>> {
        // share jobs among slots
        let total: usize = jobs.iter().map(|job| job.runs.len()).sum();
        let schedule = Mutex::new(Schedule::new(jobs, LEAST_SHARE));
        let slots = self.workers.min(total.max(1));
        let results = Mutex::new(Vec::with_capacity(total));
        let done = Mutex::new(0usize);
        let spent = Mutex::new(Timing::default());
        let started = Instant::now();
        std::fs::create_dir_all(&self.folder)?;

        // give each slot a thread
        std::thread::scope(|scope| -> Result<()> {
            let mut handles = Vec::new();
            for slot in 0..slots {
                let folder = self.folder.join(format!("worker-{slot}"));
                let (schedule, results, done, spent) = (&schedule, &results, &done, &spent);
                handles.push(scope.spawn(move || -> Result<()> {
                    std::fs::create_dir_all(&folder)?;
                    let mut timing = Timing::default();
                    // deliver outcomes as they arrive
                    let result = self.serve_slot(&folder, schedule, &mut timing, &mut |outcome: Outcome| {
                        keep(&outcome)?;
                        let mut done = done.lock().unwrap();
                        *done += 1;
                        if *done % 100 == 0 || *done == total {
                            eprintln!("  {label}: {} of {total} runs", *done);
                        }
                        results.lock().unwrap().push(outcome);
                        Ok(())
                    });
                    spent.lock().unwrap().add(&timing);
                    result
                }));
            }
            for handle in handles {
                handle.join().map_err(|_| anyhow::anyhow!("a worker thread panicked"))??;
            }
            Ok(())
        })?;

        // sort outcomes by run id
        let mut outcomes = results.into_inner().unwrap();
        outcomes.sort_by_key(|outcome| outcome.id);

        // add up this call's seconds
        let mut spent = spent.into_inner().unwrap();
        spent.wall = started.elapsed().as_secs_f64();
        spent.slots = slots;
        self.timing.lock().unwrap().add(&spent);
        Ok(outcomes)
    }

    /// Serve one worker slot until the schedule has no run for it. A worker
    /// that ends during a run is replaced, and that run is recorded as failed.
    fn serve_slot(
        &self,
        folder: &Path,
        schedule: &Mutex<Schedule>,
        timing: &mut Timing,
        deliver: &mut dyn FnMut(Outcome) -> Result<()>,
    ) -> Result<()> {
        let mut held: Option<usize> = None;
        let mut process: Option<Process> = None;
        loop {
            // take the next run
            let next = schedule.lock().unwrap().next(held);
            let Some((index, request)) = next else { break };

            // A new testbench gets a new worker process. A second circuit
            // loaded into one libngspice instance took 22 s and a third 40 s,
            // against 7 s to 8 s for the first.
            if held != Some(index) {
                if let Some(old) = process.take() {
                    old.finish(timing);
                }
                held = Some(index);
            }

            // start a worker
            if process.is_none() {
                let (name, deck) = {
                    let schedule = schedule.lock().unwrap();
                    let queue = schedule.queue(index);
                    (queue.name.clone(), queue.deck.clone())
                };
                match Process::start(&self.program, folder, &name, &deck, timing)? {
                    Ok(started) => process = Some(started),
                    Err(status) => {
                        deliver(Outcome::failed(
                            request.id,
                            0,
                            format!("the worker ended ({status}) before its testbench loaded"),
                        ))?;
                        continue;
                    }
                }
            }

            // run, replacing ended workers
            let running = process.as_mut().expect("a worker is running");
            match running.run(&request)? {
                Answer::Outcome { outcome, ending } => {
                    timing.runs += outcome.seconds;
                    deliver(outcome)?;
                    if ending {
                        process.take().expect("a worker is running").finish(timing);
                    }
                }
                Answer::Ended(reason) => {
                    let status = process.take().expect("a worker is running").finish(timing);
                    deliver(Outcome::failed(request.id, 0, format!("{reason} ({status})")))?;
                }
            }
        }

        // finish the last worker
        if let Some(old) = process.take() {
            old.finish(timing);
        }
        Ok(())
    }
}
