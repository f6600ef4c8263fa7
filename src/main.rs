// guts command line

use anyhow::Result;
use clap::{Parser, Subcommand};
use guts::delay::MOST_QUERIES;
use guts::simulate::pool::MOST_WORKERS;
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "guts", version, about = "Delay calculator for the sky130_fd_sc_hd tri-state drivers")]
struct Cli {
    #[command(subcommand)]
    command: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Simulate, fit and write Liberty (the embedded default with no options)
    Run {
        /// Characterise only these cells; the others' models are read from build/models or the repository's models/
        #[arg(long = "cells", value_delimiter = ',')]
        cells: Vec<String>,
        /// With one cell: characterise only these arcs (such as A_Z_combinational_positive_unate); the others keep their models
        #[arg(long = "arcs", value_delimiter = ',')]
        arcs: Vec<String>,
        #[command(flatten)]
        common: Common,
    },
    /// Delays and output slews of an arc at one condition, from the model files
    Delay {
        /// Cell, such as sky130_fd_sc_hd__ebufn_8
        cell: String,
        /// Related pin of the arc
        #[arg(long)]
        related: Option<String>,
        /// Liberty timing type: combinational, three_state_enable or three_state_disable
        #[arg(long = "type")]
        timing_type: Option<String>,
        /// Liberty timing sense, where the pin and type leave more than one arc
        #[arg(long)]
        sense: Option<String>,
        /// Every arc of the cell
        #[arg(long, conflicts_with_all = ["related", "timing_type", "sense"])]
        all: bool,
        /// Supply in V
        #[arg(long, allow_negative_numbers = true)]
        supply: f64,
        /// Temperature in C
        #[arg(long, allow_negative_numbers = true)]
        temperature: f64,
        /// Input slew in ns, as the Liberty index gives it
        #[arg(long, allow_negative_numbers = true)]
        slew: f64,
        /// Total net capacitance in pF, the output's own capacitance included, as OpenSTA reports it
        #[arg(long, allow_negative_numbers = true)]
        load: f64,
        /// One JSON object an edge on a line, or with --benchmark one object of its figures
        #[arg(long)]
        json: bool,
        #[arg(
            long,
            value_parser = query_count,
            help = format!("Time this many answers (1 to {MOST_QUERIES}) against one libngspice run of the same point, and print the ratio")
        )]
        benchmark: Option<usize>,
        /// Configuration file instead of the embedded default
        #[arg(long)]
        config: Option<PathBuf>,
        /// Build folder whose models are read before the committed ones
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// The project's own checks
    Check {
        #[command(subcommand)]
        check: Check,
    },
    /// Serve one job of runs on stdin (started by guts itself)
    #[command(hide = true)]
    Worker,
    /// Print the ngspice version (started by guts itself)
    #[command(hide = true, name = "version-of-ngspice")]
    VersionOfNgspice,
}

#[derive(clap::Args)]
struct Common {
    /// Configuration file instead of the embedded default
    #[arg(long)]
    config: Option<PathBuf>,
    /// Worker processes, one ngspice run each
    #[arg(long, default_value_t = default_jobs(), value_parser = worker_count)]
    jobs: usize,
    /// Build folder
    #[arg(long, default_value = "build")]
    build: PathBuf,
}

#[derive(Subcommand)]
enum Check {
    /// Direct runs against the written tri-state output tables
    Tables {
        #[command(flatten)]
        common: Common,
    },
    /// Direct runs at the acceptance points against every shipped model
    Unseen {
        #[command(flatten)]
        common: Common,
    },
    /// Disable criterion candidates against the shipped disable tables of the study cells
    DisableCriterion {
        #[command(flatten)]
        common: Common,
    },
    /// Written Z capacitance against the AC capacitance with the driver off
    ZCapacitance {
        #[command(flatten)]
        common: Common,
    },
    /// Median error of the written disable tables against the kit's
    KitDisable {
        /// Configuration file instead of the embedded default
        #[arg(long)]
        config: Option<PathBuf>,
        /// Build folder
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// The open list against the arcs that the last run left out
    Pending {
        #[arg(long, default_value = "signoff/pending")]
        list: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
}

fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1).min(MOST_WORKERS)
}

/// Refuse a worker count outside 1 to MOST_WORKERS before any folder is made
fn worker_count(text: &str) -> Result<usize, String> {
    let count: usize = text.parse().map_err(|error| format!("{error}"))?;
    if count == 0 || count > MOST_WORKERS {
        return Err(format!("guts takes 1 to {MOST_WORKERS} workers"));
    }
    Ok(count)
}

/// Refuse a benchmark count outside 1 to MOST_QUERIES before any model is read
fn query_count(text: &str) -> Result<usize, String> {
    let count: usize = text.parse().map_err(|error| format!("{error}"))?;
    if count == 0 || count > MOST_QUERIES {
        return Err(format!("guts times 1 to {MOST_QUERIES} queries"));
    }
    Ok(count)
}

fn config(common: &Common) -> Result<guts::config::Config> {
    match &common.config {
        Some(path) => guts::config::Config::read(path),
        None => guts::config::Config::embedded(),
    }
}

fn main() {
    let cli = Cli::parse();
    let result = match cli.command {
        Action::Run { cells, arcs, common } => {
            config(&common).and_then(|config| guts::run::run(config, &cells, &arcs, common.jobs, &common.build))
        }
        Action::Delay {
            cell,
            related,
            timing_type,
            sense,
            all,
            supply,
            temperature,
            slew,
            load,
            json,
            benchmark,
            config: path,
            build,
        } => {
            let query = guts::delay::Query { cell, related, timing_type, sense, all, supply, temperature, slew, load };
            let config = match &path {
                Some(path) => guts::config::Config::read(path),
                None => guts::config::Config::embedded(),
            };
            config.and_then(|config| match benchmark {
                Some(count) => guts::delay::benchmark(&config, &build, &query, count, json),
                None => guts::delay::run(&config, &build, &query, json),
            })
        }
        Action::Check { check } => match check {
            Check::Tables { common } => {
                config(&common).and_then(|config| guts::check::tables::run(config, common.jobs, &common.build))
            }
            Check::Unseen { common } => {
                config(&common).and_then(|config| guts::check::unseen::run(config, common.jobs, &common.build))
            }
            Check::DisableCriterion { common } => config(&common)
                .and_then(|config| guts::check::disable_criterion::run(config, common.jobs, &common.build)),
            Check::ZCapacitance { common } => {
                config(&common).and_then(|config| guts::check::z_capacitance::run(config, common.jobs, &common.build))
            }
            Check::KitDisable { config, build } => match config {
                Some(path) => guts::config::Config::read(&path),
                None => guts::config::Config::embedded(),
            }
            .and_then(|config| guts::check::kit_disable::run(config, &build)),
            Check::Pending { list, build } => {
                guts::check::pending::check(&list, &build.join("report").join("misses.txt"))
            }
        },
        Action::Worker => guts::simulate::worker::serve(),
        Action::VersionOfNgspice => guts::simulate::session::Session::start(false)
            .and_then(|session| session.version())
            .map(|version| println!("{version}")),
    };
    if let Err(error) = result {
        eprintln!("guts: error: {error:#}");
        std::process::exit(1);
    }
}
