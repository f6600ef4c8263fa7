// Simulation workers

use super::deck::Attempt;
use super::session::Session;
use crate::measure;
use anyhow::{bail, ensure, Context, Result};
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

    // measure with ngspice's own statements
    let Some(measure) = &attempt.measure else {
        let values = statements(session, attempt);
        session.command("destroy all")?;
        return values;
    };

    // read the final state's operating point
    let point = match measure.operating_point() {
        Some(vector) => {
            let point = session.analyse("op", &[vector.to_string()]);
            session.command("destroy all")?;
            Some(point?)
        }
        None => None,
    };

    // analyse, then free the plots
    let waves = session.analyse(&attempt.analysis, &measure.vectors());
    session.command("destroy all")?;
    measure::apply(measure, &waves?, point.as_ref())
}

/// Values of a run's `meas` statements after its analysis, `let` statements run between them. A statement
/// that ngspice cannot measure fails the run; a longer analysis is never
/// tried, because such runs size their own window.
fn statements(session: &Session, attempt: &Attempt) -> Result<Result<Vec<f64>, measure::Miss>> {
    ensure!(!attempt.statements.is_empty(), "a run has neither a measurement nor meas statements");
    session.command(&attempt.analysis)?;
    let mut values = Vec::new();
    for statement in &attempt.statements {
        // run an assignment, which prints no value
        if statement.starts_with("let ") {
            if let Err(error) = session.command(statement) {
                return Ok(Err(measure::Miss { retry: false, reason: format!("{error:#}") }));
            }
            continue;
        }
        let name = statement_name(statement)?;
        let output = match session.command(statement) {
            Ok(output) => output,
            Err(error) => return Ok(Err(measure::Miss { retry: false, reason: format!("{error:#}") })),
        };
        match meas_value(&output, name) {
            Ok(value) => values.push(value),
            Err(error) => return Ok(Err(measure::Miss { retry: false, reason: format!("{error:#}") })),
        }
    }
    Ok(Ok(values))
}

/// Name that a `meas tran NAME ...` statement gives its result
pub fn statement_name(statement: &str) -> Result<&str> {
    let words: Vec<&str> = statement.split_whitespace().collect();
    match words.as_slice() {
        ["meas", _, name, ..] | ["measure", _, name, ..] => Ok(name),
        _ => bail!("`{statement}` is not a meas statement"),
    }
}

/// Value that ngspice printed for a measurement, from lines such as
/// `stdout rise_delay          =  1.406602e-10 targ=  2.9e-10 trig=  1.5e-10`
pub fn meas_value(output: &[String], name: &str) -> Result<f64> {
    for line in output {
        let line = line.strip_prefix("stdout ").unwrap_or(line).trim();
        let Some((left, right)) = line.split_once('=') else { continue };
        if !left.trim().eq_ignore_ascii_case(name) {
            continue;
        }
        let text = right.split_whitespace().next().unwrap_or_default();
        let value: f64 = text.parse().with_context(|| format!("measurement {name} reads {text:?}"))?;
        ensure!(value.is_finite(), "measurement {name} is not finite");
        return Ok(value);
    }
    bail!("ngspice printed no value for measurement {name}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn meas_values_are_read_by_name() {
        println!("meas output read by name; a missing or garbled value fails");
        let output = vec![
            "stdout rise_slew           =  1.214894e-10 targ=  3.600800e-10 trig=  2.385907e-10".to_string(),
            "stdout rise_delay          =  1.406602e-10 targ=  2.906602e-10 trig=  1.500000e-10".to_string(),
            "stdout fall_delay = -2.5e-11".to_string(),
        ];
        assert_eq!(meas_value(&output, "rise_delay").unwrap(), 1.406602e-10);
        assert_eq!(meas_value(&output, "rise_slew").unwrap(), 1.214894e-10);
        assert_eq!(meas_value(&output, "fall_delay").unwrap(), -2.5e-11);
        assert!(meas_value(&output, "fall_slew").is_err());
        assert!(meas_value(&["stdout fall_slew = failed".to_string()], "fall_slew").is_err());
        assert!(meas_value(&["stdout fall_slew = nan".to_string()], "fall_slew").is_err());
        assert_eq!(statement_name("meas tran rise_delay trig v(a) val=0.9 rise=1").unwrap(), "rise_delay");
        assert!(statement_name("tran 1e-12 1e-9").is_err());
    }
}
