// Simulate stage

pub mod cache;
pub mod deck;
pub mod lock;
pub mod pool;
pub mod schedule;
pub mod session;
pub mod worker;

use crate::kit::{self, Kit, Subcircuit};
use crate::liberty::Header;
use crate::measure::{Answer, Levels};
use crate::plan::arcs::{BenchKind, States};
use crate::plan::waveform::Waveform;
use crate::plan::{Netlist, Testbench};
use anyhow::{bail, ensure, Context, Result};
use cache::{file_hash, model_library_hash, Cache, Entry};
use deck::{Attempt, ChargeRun, Wiring};
use lock::Lock;
use pool::{Pool, Timing};
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use worker::{Job, Outcome, RunRequest};

/// Retries of a run that has not settled, each with its times doubled
pub const RETRIES: usize = 3;

/// A rendered testbench and its runs, each a list of attempts
pub struct Bench {
    pub name: String,
    pub deck: String,
    pub runs: Vec<Vec<Attempt>>,
}

/// Runs that a simulator answered, for the reports
#[derive(Debug, Default, Clone, Copy)]
pub struct Tally {
    pub runs: usize,
    pub cached: usize,
    /// Runs that repeat one simulated in the same call and take its answer
    pub repeated: usize,
    /// Transients, retries included
    pub simulated: usize,
    pub failed: usize,
}

/// What a stage needs to simulate: the kit, the shipped header with its
/// driver waveform and thresholds, the cache and the workers
pub struct Simulator {
    pub kit: Kit,
    pub header: Header,
    /// Section of the model library that every deck loads
    pub process: String,
    pub waveform: Waveform,
    pub levels: Levels,
    build: PathBuf,
    cache: Cache,
    pool: Pool,
    tally: Mutex<Tally>,
    _lock: Lock,
}

impl Simulator {
    pub fn open(kit: &Kit, header: &Header, process: &str, build: &Path, jobs: usize) -> Result<Simulator> {
        let program = std::env::current_exe().context("finding the guts executable")?;
        Simulator::open_with_program(kit, header, process, build, jobs, &program)
    }

    /// As `open`, with workers started from a given guts executable, for callers that are not
    /// guts itself (tests)
    pub fn open_with_program(
        kit: &Kit,
        header: &Header,
        process: &str,
        build: &Path,
        jobs: usize,
        program: &Path,
    ) -> Result<Simulator> {
        // lock the build folder
        let command = std::env::args().collect::<Vec<_>>().join(" ");
        let lock = Lock::take(build, &command)?;

        // read the edge and thresholds
        let waveform = Waveform::from_header(
            header.driver_waveform.as_ref().context("the shipped header has no normalized_driver_waveform")?,
            header.time_unit_ns,
        )?;
        let levels = levels(header);

        // open the cache and pool
        let content = format!("{} {}", model_library_hash(&kit.model_library())?, file_hash(&kit.spice())?);
        let version = ngspice_version(build, program)?;
        let cache = Cache::new(&build.join("cache"), &kit.pdk_root.join(&kit.pdk), &content, &version)?;
        ensure!((1..=pool::MOST_WORKERS).contains(&jobs), "guts takes 1 to {} workers, not {jobs}", pool::MOST_WORKERS);
        let pool = Pool::with_program(jobs, &build.join("runs"), program);
        Ok(Simulator {
            kit: kit.clone(),
            header: header.clone(),
            process: process.to_string(),
            waveform,
            levels,
            build: build.to_path_buf(),
            cache,
            pool,
            tally: Mutex::new(Tally::default()),
            _lock: lock,
        })
    }

    pub fn workers(&self) -> usize {
        self.pool.workers
    }

    pub fn tally(&self) -> Tally {
        *self.tally.lock().unwrap()
    }

    pub fn timing(&self) -> Timing {
        self.pool.timing()
    }

    /// Subcircuit for a testbench, either the working copy or the kit's own
    pub fn netlist(&self, cell: &str, netlist: Netlist) -> Result<Subcircuit> {
        subcircuit(&self.kit, &self.build, cell, netlist)
    }

    /// Deck of a testbench that drives one pin and loads no output
    #[allow(clippy::too_many_arguments)]
    fn pin_deck(
        &self,
        testbench: &Testbench,
        kind: BenchKind,
        driven_as: &'static str,
        cell: &str,
        inputs: &[String],
        pin: &str,
        supply: f64,
    ) -> Result<String> {
        let subcircuit = self.netlist(cell, testbench.netlist())?;
        let wiring = Wiring { inputs: inputs.to_vec(), driven: Some(pin.to_string()), driven_as, output: None };
        deck::render(kind, &self.kit.model_library(), &self.process, &subcircuit, &wiring, &[cell, pin], supply)
    }

    /// Render a testbench with the attempts of each run
    pub fn bench(&self, testbench: &Testbench) -> Result<Bench> {
        let library = self.kit.model_library();
        match testbench {
            Testbench::Arc { cell, inputs, arc, netlist: _, conditions, settle } => {
                // render the deck
                let subcircuit = self.netlist(cell, testbench.netlist())?;
                let wiring = Wiring {
                    inputs: inputs.clone(),
                    driven: Some(arc.key.related.clone()),
                    driven_as: "pwl",
                    output: Some(arc.key.output.clone()),
                };
                let title = [cell.as_str(), arc.key.related.as_str(), arc.key.output.as_str()];
                let deck = deck::render(
                    arc.bench,
                    &library,
                    &self.process,
                    &subcircuit,
                    &wiring,
                    &title,
                    self.header.nom_voltage,
                )?;

                // list each run's attempts
                let estimate = (settle.fixed_ns * 1e-9, settle.per_pf_ns * 1e-9);
                let mut runs = Vec::new();
                for condition in conditions {
                    for states in &arc.states {
                        let attempts = (0..=RETRIES)
                            .map(|retry| {
                                // double times on each retry
                                let scale = f64::from(1u32 << retry);
                                match (arc.bench, states) {
                                    (BenchKind::Arc, States::Data(side)) => deck::ArcRun {
                                        waveform: &self.waveform,
                                        levels: self.levels,
                                        related: &arc.key.related,
                                        output: &arc.key.output,
                                        output_follows: arc.output_follows,
                                        settle: estimate,
                                    }
                                    .attempt(condition, side, scale),
                                    (BenchKind::Enable, States::Enable { state, high }) => deck::EnableRun {
                                        waveform: &self.waveform,
                                        levels: self.levels,
                                        enable: &arc.key.related,
                                        output: &arc.key.output,
                                        enabled_level: arc.enabled_level.context("enable arc without its level")?,
                                        settle: estimate,
                                    }
                                    .attempt(condition, state, *high, scale),
                                    (BenchKind::Disable, States::Disable { state, high }) => deck::DisableRun {
                                        waveform: &self.waveform,
                                        levels: self.levels,
                                        enable: &arc.key.related,
                                        enabled_level: arc.enabled_level.context("disable arc without its level")?,
                                        criteria: arc.criteria.of(*high),
                                        turn_off: settle.turn_off_ns * 1e-9,
                                    }
                                    .attempt(condition, state, scale),
                                    _ => bail!("arc {} has states of another testbench", arc.key.name()),
                                }
                            })
                            .collect::<Result<Vec<_>>>()?;
                        runs.push(attempts);
                    }
                }
                Ok(Bench { name: testbench.name(), deck, runs })
            }
            Testbench::Charge { cell, inputs, pin, states, supply, temperature, slew, windows_ns } => {
                // render the deck
                let deck = self.pin_deck(testbench, BenchKind::Capacitance, "pwl", cell, inputs, pin, *supply)?;

                // run each state's rising, then falling ramp
                let windows: Vec<f64> = windows_ns.iter().map(|length| length * 1e-9).collect();
                let charge = ChargeRun { waveform: &self.waveform, pin, slew: *slew, windows: &windows };
                let mut runs = Vec::new();
                for state in states {
                    for rises in crate::plan::CHARGE_RAMPS {
                        runs.push(vec![charge.attempt(*supply, *temperature, state, rises)?]);
                    }
                }
                Ok(Bench { name: testbench.name(), deck, runs })
            }
            Testbench::Ac { cell, inputs, pin, states, supply, temperature, biases } => {
                // render the deck
                ensure!(*biases >= 2, "the AC capacitance needs at least two biases");
                let deck = self.pin_deck(testbench, BenchKind::AcCapacitance, "ac", cell, inputs, pin, *supply)?;

                // spread biases over the swing
                let mut runs = Vec::new();
                for state in states {
                    for k in 0..*biases {
                        let bias = supply * k as f64 / (*biases - 1) as f64;
                        runs.push(vec![deck::ac_attempt(pin, *supply, *temperature, bias, state)?]);
                    }
                }
                Ok(Bench { name: testbench.name(), deck, runs })
            }
        }
    }

    /// Answers of every run of every testbench, handed to the workers at once. Each comes from the
    /// cache, or is simulated and then cached. A failed run keeps its reason and never gets a value.
    pub fn run(&self, testbenches: &[Testbench], label: &str) -> Result<Vec<Vec<Answer>>> {
        let benches = testbenches.iter().map(|testbench| self.bench(testbench)).collect::<Result<Vec<_>>>()?;
        self.simulate(&benches, label)
    }

    pub fn simulate(&self, benches: &[Bench], label: &str) -> Result<Vec<Vec<Answer>>> {
        // answer cached runs first
        let mut tally = Tally::default();
        let mut answers: Vec<Vec<Option<Answer>>> = benches.iter().map(|bench| vec![None; bench.runs.len()]).collect();
        let mut jobs = Vec::new();
        let mut keys = Vec::new();
        let mut queued: HashMap<String, usize> = HashMap::new();
        let mut repeats: Vec<(usize, usize, usize)> = Vec::new();
        for (bench_index, bench) in benches.iter().enumerate() {
            let mut requests = Vec::new();
            for (run_index, attempts) in bench.runs.iter().enumerate() {
                let key = self.cache.key(&bench.deck, attempts)?;
                tally.runs += 1;
                if let Some(entry) = self.cache.get(&key)? {
                    answers[bench_index][run_index] = Some(Ok(entry.values));
                    tally.cached += 1;
                    continue;
                }

                // A run that repeats one queued here takes its answer, because two workers
                // writing one cache entry would race. Disable runs repeat at every load.
                if let Some(&leader) = queued.get(&key) {
                    repeats.push((bench_index, run_index, leader));
                    tally.repeated += 1;
                    continue;
                }
                queued.insert(key.clone(), keys.len());

                // queue the rest
                requests.push(RunRequest { id: keys.len(), attempts: attempts.clone() });
                keys.push((bench_index, run_index, key));
            }
            if !requests.is_empty() {
                jobs.push(Job { name: bench.name.clone(), deck: bench.deck.clone(), runs: requests });
            }
        }

        // simulate the missing runs
        if !jobs.is_empty() {
            eprintln!(
                "guts: {label}: {} runs of {} testbenches to simulate on {} workers",
                keys.len(),
                jobs.len(),
                self.pool.workers
            );

            // cache values as they arrive
            let keep = |outcome: &Outcome| -> Result<()> {
                if let Some(values) = &outcome.values {
                    let key = keys[outcome.id].2.clone();
                    self.cache.put(&Entry { key, values: values.clone(), attempts_used: outcome.attempts_used })?;
                }
                Ok(())
            };

            // fill in the answers
            for outcome in self.pool.run(jobs, label, &keep)? {
                let (bench_index, run_index, _) = &keys[outcome.id];
                tally.simulated += outcome.attempts_used.max(1);
                let answer = match outcome.values {
                    Some(values) => Ok(values),
                    None => {
                        tally.failed += 1;
                        Err(outcome.error.unwrap_or_else(|| "no reason given".into()))
                    }
                };
                answers[*bench_index][*run_index] = Some(answer);
            }

            // answer the repeats
            for (bench_index, run_index, leader) in repeats {
                let (leader_bench, leader_run, _) = &keys[leader];
                let answer = answers[*leader_bench][*leader_run].clone().context("a repeated run has no answer")?;
                answers[bench_index][run_index] = Some(answer);
            }
        }

        // add to the simulator's tally
        let mut total = self.tally.lock().unwrap();
        total.runs += tally.runs;
        total.cached += tally.cached;
        total.repeated += tally.repeated;
        total.simulated += tally.simulated;
        total.failed += tally.failed;
        answers
            .into_iter()
            .map(|runs| runs.into_iter().map(|answer| answer.context("a run has no answer")).collect())
            .collect()
    }
}

/// Thresholds of a header as shares of the supply, with its slew derate
pub fn levels(header: &Header) -> Levels {
    let thresholds = header.thresholds;
    Levels {
        input_rise: thresholds.input_rise / 100.0,
        input_fall: thresholds.input_fall / 100.0,
        output_rise: thresholds.output_rise / 100.0,
        output_fall: thresholds.output_fall / 100.0,
        slew_lower_rise: thresholds.slew_lower_rise / 100.0,
        slew_upper_rise: thresholds.slew_upper_rise / 100.0,
        slew_lower_fall: thresholds.slew_lower_fall / 100.0,
        slew_upper_fall: thresholds.slew_upper_fall / 100.0,
        slew_derate: header.slew_derate,
    }
}

/// ngspice version, asked of a worker so the parent never loads libngspice
fn ngspice_version(build: &Path, program: &Path) -> Result<String> {
    // ask a worker process
    let folder = build.join("runs");
    std::fs::create_dir_all(&folder)?;
    let output = std::process::Command::new(program)
        .arg("version-of-ngspice")
        .current_dir(&folder)
        .output()
        .context("asking a worker for the ngspice version")?;
    ensure!(
        output.status.success(),
        "the worker could not start libngspice: {}",
        String::from_utf8_lossy(&output.stderr)
    );

    // check the version line
    let version = String::from_utf8(output.stdout)?.trim().to_string();
    ensure!(version.contains("ngspice"), "the ngspice version reads {version:?}");
    Ok(version)
}

/// Subcircuit of a cell: read straight from the kit's SPICE file, or from
/// the working copy under the build folder
pub fn subcircuit(kit: &Kit, build: &Path, cell: &str, netlist: Netlist) -> Result<Subcircuit> {
    match netlist {
        Netlist::Kit => kit::subcircuit(&kit.spice(), cell),
        Netlist::Working => working_copy(kit, build, cell),
    }
}

/// Copy the cell's subcircuit from the kit into build/netlists, and read
/// the copy back for the testbench to inline
pub fn working_copy(kit: &Kit, build: &Path, cell: &str) -> Result<Subcircuit> {
    let subcircuit = kit::subcircuit(&kit.spice(), cell)?;
    let folder = build.join("netlists");
    std::fs::create_dir_all(&folder)?;
    let path = folder.join(format!("{cell}.spice"));
    let text = format!("* working copy of {cell} from {}\n{}\n", kit.spice().display(), subcircuit.text.trim_end());
    std::fs::write(&path, &text).with_context(|| format!("writing {}", path.display()))?;
    kit::subcircuit(&path, cell)
}
