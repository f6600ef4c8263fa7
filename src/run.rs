// guts run

use crate::config::Config;
use crate::fit::arc::ArcFit;
use crate::measure::Capacitances;
use crate::models::Expected;
use crate::plan::{Characterisation, Shipped};
use crate::report::Staging;
use crate::simulate::Simulator;
use crate::{fit, liberty, measure, models, plan, report, GENERATED};
use anyhow::Result;
use std::path::Path;

/// The stages of `guts run` in order
pub fn run(config: Config, cells: &[String], arcs: &[String], jobs: usize, build: &Path) -> Result<()> {
    let shipped = plan::Shipped::read(&config)?;
    let expected = liberty::build::expected(&shipped.header, &shipped.process, &config)?;
    let work = plan::characterisation(&config, &shipped, cells, arcs)?;
    let simulator = Simulator::open(&shipped.kit, &shipped.header, &shipped.process, build, jobs)?;
    let staging = Staging::start(build)?;
    let answers = simulator.run(&work.testbenches, "guts run")?;
    let measured = measure::characterisation(&work, &answers, build, GENERATED)?;
    let fits = fit::arc::characterisation(&config, &simulator.waveform, GENERATED, &work, &measured, jobs)?;
    write(&config, &expected, &shipped, &work, &fits, measured.capacitances, &simulator, staging)
}

/// The write stage: models, Liberty and report go into the staging, which then replaces the
/// build's together
#[allow(clippy::too_many_arguments)]
pub fn write(
    config: &Config,
    expected: &Expected,
    shipped: &Shipped,
    work: &Characterisation,
    fits: &[ArcFit],
    capacitances: Capacitances,
    simulator: &Simulator,
    staging: Staging,
) -> Result<()> {
    let summaries = models::store_all(staging.folder(), GENERATED, expected, shipped, work, fits, capacitances)?;
    let cells = shipped.liberty_cells();
    let misses =
        liberty::build::write_corners(config, &shipped.kit, &shipped.header, &cells, staging.folder(), GENERATED)?;
    report::write(staging.folder(), GENERATED, &summaries, simulator, &misses)?;
    staging.replace()
}
