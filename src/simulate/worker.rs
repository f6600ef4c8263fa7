// Simulation workers

use super::deck::Attempt;
use super::session::Session;
use crate::measure;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::io::{BufRead, Write};
use std::time::Instant;

pub(crate) const RESULT_PREFIX: &str = "GUTS-RESULT ";

/// Line a worker prints once its testbench is loaded, with the seconds taken
pub(crate) const LOADED_PREFIX: &str = "GUTS-LOADED ";

/// Line a worker prints before the answer of a run after which ngspice cannot go on. The
/// worker ends after it.
pub(crate) const ENDING: &str = "GUTS-ENDING";

/// A testbench and the runs made on it
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Job {
    pub name: String,
    pub deck: String,
    pub runs: Vec<RunRequest>,
}

/// First line a worker reads, naming the testbench it loads
#[derive(Debug, Clone, Serialize, Deserialize)]
pub(crate) struct Load {
    pub(crate) name: String,
    pub(crate) deck: String,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct RunRequest {
    pub id: usize,
    /// Tried in order until one measures. Each later one is longer.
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
    pub(crate) fn failed(id: usize, attempts_used: usize, error: String) -> Outcome {
        Outcome { id, values: None, attempts_used, error: Some(error), seconds: 0.0 }
    }
}

/// Body of `guts worker`. It loads the testbench given on the first line of stdin and answers
/// each run line until stdin closes.
pub fn serve() -> Result<()> {
    // read the testbench line
    let stdin = std::io::stdin();
    let mut lines = stdin.lock().lines();
    let first = lines.next().context("the worker got no testbench")??;
    let load: Load = serde_json::from_str(&first).context("the testbench line does not parse")?;

    // load it into a session
    let session = Session::start(false)?;
    let deck: Vec<String> = load.deck.lines().map(str::to_string).collect();
    let started = Instant::now();
    let loaded = session.circuit(&deck);

    // report the load time
    let stdout = std::io::stdout();
    writeln!(stdout.lock(), "{LOADED_PREFIX}{}", started.elapsed().as_secs_f64())?;

    // answer each run
    for line in lines {
        let line = line.context("reading a run")?;
        let run: RunRequest = serde_json::from_str(&line).context("a run line does not parse")?;

        // time the run
        let started = Instant::now();
        let mut outcome = match &loaded {
            Ok(()) => run_one(&session, &run),
            Err(error) => Outcome::failed(run.id, 0, format!("the testbench did not load: {error:#}")),
        };
        outcome.seconds = started.elapsed().as_secs_f64();

        // Stop after ngspice asked to exit, because it cannot go on.
        let ends = outcome.error.as_deref().is_some_and(|error| error.contains("asked to exit"));
        let mut lock = stdout.lock();
        if ends {
            writeln!(lock, "{ENDING}")?;
        }
        writeln!(lock, "{RESULT_PREFIX}{}", serde_json::to_string(&outcome)?)?;
        lock.flush()?;
        if ends {
            bail!("ngspice asked to exit: {}", outcome.error.unwrap_or_default());
        }
    }
    Ok(())
}

fn run_one(session: &Session, run: &RunRequest) -> Outcome {
    // try each attempt in turn
    let mut last_error = "the run has no attempt".to_string();
    for (number, attempt) in run.attempts.iter().enumerate() {
        match try_attempt(session, attempt) {
            Ok(Ok(values)) => {
                return Outcome {
                    id: run.id,
                    values: Some(values),
                    attempts_used: number + 1,
                    error: None,
                    seconds: 0.0,
                }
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
    // send the commands
    for command in &attempt.commands {
        session.command(command)?;
    }

    // analyse, then free the plots
    let waves = session.analyse(&attempt.analysis, &attempt.measure.vectors());
    session.command("destroy all")?;
    measure::apply(&attempt.measure, &waves?)
}
