// guts command line

use clap::{Parser, Subcommand};

#[derive(Parser)]
#[command(name = "guts", version, about = "Delay calculator for the sky130_fd_sc_hd tri-state drivers")]
struct Cli {
    #[command(subcommand)]
    command: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Serve one job of runs on stdin (started by guts itself)
    Worker,
}

fn main() {
    let cli = Cli::parse();
    let result = match cli.command {
        Action::Worker => guts::worker::serve(),
    };
    if let Err(error) = result {
        eprintln!("guts: error: {error:#}");
        std::process::exit(1);
    }
}
