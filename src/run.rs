// guts run

use crate::config::Config;
use crate::fit::arc::fit_arc;
use crate::liberty::build::write_corners;
use crate::measure::{self, pin_capacitance};
use crate::models;
use crate::plan::{self, Shipped};
use crate::simulate::Simulator;
use crate::{report, GENERATED};
use anyhow::Result;
use std::collections::BTreeMap;
use std::path::Path;

/// Body of `guts run`: plan, simulate, measure, fit, store the models,
/// write Liberty and the report
pub fn run(config: Config, cells: &[String], arcs: &[String], jobs: usize, build: &Path) -> Result<()> {
    // plan
    let shipped = Shipped::read(&config)?;
    let work = plan::characterisation(&config, &shipped, cells, arcs)?;

    // simulate
    let simulator = Simulator::open(&shipped.kit, &shipped.header, build, jobs)?;
    let answers = simulator.run(&work.testbenches, "guts run")?;
    let (arc_answers, capacitance_answers) = answers.split_at(work.arcs.len());

    // measure
    let mut rows = Vec::new();
    for (item, answers) in work.arcs.iter().zip(arc_answers) {
        let measured = measure::rows(&item.arc, &item.sets, &item.conditions, answers)?;
        let path = build.join("data").join(&item.cell).join(format!("{}.csv", item.arc.key.name()));
        measure::write_data(&path, GENERATED, &measured)?;
        let failed = measured.iter().filter(|row| row.values.is_err()).count();
        if failed > 0 {
            eprintln!(
                "guts: {} {}: {failed} of {} conditions failed and are left out of the fit",
                item.cell,
                item.arc.key.name(),
                measured.len()
            );
        }
        rows.push(measured);
    }
    let mut capacitances: BTreeMap<String, BTreeMap<String, BTreeMap<String, measure::PinCapacitance>>> =
        BTreeMap::new();
    for (item, answers) in work.capacitances.iter().zip(capacitance_answers) {
        let value = pin_capacitance(&format!("{} pin {}", item.cell, item.pin), answers)?;
        capacitances
            .entry(item.cell.clone())
            .or_default()
            .entry(item.corner.clone())
            .or_default()
            .insert(item.pin.clone(), value);
    }

    // fit
    let mut fits = Vec::new();
    for (item, rows) in work.arcs.iter().zip(&rows) {
        eprintln!("guts: fitting {} {}", item.cell, item.arc.key.name());
        fits.push(fit_arc(&config, &simulator.waveform, GENERATED, &item.cell, &item.arc, rows)?);
    }
    let mut summaries = Vec::new();
    for cell in &work.cells {
        let capacitance = capacitances.remove(cell).unwrap_or_default();
        summaries.push(models::store(build, GENERATED, shipped.plan(cell)?, &fits, capacitance, &work.only)?);
    }

    // write
    let misses = write_corners(&config, &shipped, build, GENERATED)?;
    let figures = report::figures(&simulator.timing(), simulator.workers());
    let tally = simulator.tally();
    report::write(build, GENERATED, &summaries, &tally, &figures, &misses)?;
    eprintln!(
        "guts: {} transients simulated, {} runs from the cache, {} failed; {} arcs left out",
        tally.simulated,
        tally.cached,
        tally.failed,
        misses.len()
    );
    for miss in &misses {
        eprintln!("guts: left out: {miss}");
    }
    eprintln!("guts: {figures}");
    Ok(())
}
