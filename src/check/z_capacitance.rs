// Z capacitance against the AC capacitance

use super::compare::{verdict, write_report, Comparison};
use super::{off_state, written};
use crate::bound::Bound;
use crate::config::Config;
use crate::measure;
use crate::plan::arcs::{assignments, SideState};
use crate::plan::{Shipped, Testbench};
use crate::simulate::Simulator;
use anyhow::{bail, Context, Result};
use std::path::Path;

/// Bound on the written Z capacitance around the AC capacitance
pub const BOUND: Bound = Bound { relative: 0.10, absolute: 0.0 };

/// Written Z capacitance of a pin against its AC capacitance, both in pF
pub fn compare(what: String, written: f64, measured: f64) -> Comparison {
    Comparison::new(what, written, measured, BOUND)
}

/// AC testbenches of every tri-state pin of the written libraries with its
/// driver off, and for each pin its name and written capacitance in pF
pub fn testbenches(config: &Config, shipped: &Shipped, build: &Path) -> Result<(Vec<Testbench>, Vec<(String, f64)>)> {
    let biases = config.capacitance.ac_biases;
    let mut pins = Vec::new();
    let mut testbenches = Vec::new();
    for corner in &config.corner {
        let (header, cells) = written(build, corner, shipped.header.nom_process)?;
        for cell in &cells {
            let Ok(plan) = shipped.plan(&cell.name) else {
                bail!("{} in the written Liberty is not in the configuration", cell.name)
            };
            for pin in cell.pins.iter().filter(|pin| pin.three_state.is_some()) {
                let capacitance =
                    pin.capacitance.with_context(|| format!("{} pin {} has no capacitance", cell.name, pin.name))?;
                let (enable, off) = off_state(cell, &pin.name)?;

                // list the driver-off states
                let data: Vec<String> = plan.inputs.iter().filter(|name| **name != enable).cloned().collect();
                let states: Vec<SideState> = assignments(&data)
                    .into_iter()
                    .map(|mut state| {
                        state.push((enable.clone(), off));
                        state
                    })
                    .collect();

                // add the pin's AC testbench
                let mut inputs = plan.inputs.clone();
                inputs.push(pin.name.clone());
                testbenches.push(Testbench::Ac {
                    cell: cell.name.clone(),
                    inputs,
                    pin: pin.name.clone(),
                    states,
                    supply: header.nom_voltage,
                    temperature: header.nom_temperature,
                    biases,
                });

                // name the pin
                let what = format!(
                    "{} {} at {} in pF (driver off: {enable} = {})",
                    cell.name,
                    pin.name,
                    corner.name,
                    u8::from(off)
                );
                pins.push((what, capacitance * header.cap_unit_pf));
            }
        }
    }
    Ok((testbenches, pins))
}

/// `guts check z-capacitance`. The written Z capacitance is compared with the AC capacitance at
/// 1 MHz with the driver off, averaged over biases across the swing, and the largest data state is kept.
pub fn run(config: Config, jobs: usize, build: &Path) -> Result<()> {
    // plan each tri-state pin, then simulate and compare
    BOUND.check()?;
    let biases = config.capacitance.ac_biases;
    let shipped = Shipped::read(&config)?;
    let (testbenches, pins) = testbenches(&config, &shipped, build)?;
    let simulator = Simulator::open(&shipped.kit, &shipped.header, &shipped.process, build, jobs)?;
    let answers = simulator.run(&testbenches, "check z-capacitance")?;
    let mut comparisons = Vec::new();
    for ((what, capacitance), answers) in pins.into_iter().zip(answers) {
        let measured = measure::ac_capacitance(&what, &answers, biases)?;
        comparisons.push(compare(what, capacitance, measured));
    }

    // write the report and verdict
    write_report(
        build,
        "check_z_capacitance",
        "Written Z capacitance against the AC capacitance at 1 MHz",
        &comparisons,
        &[],
    )?;
    verdict("guts check z-capacitance", &comparisons, &[])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn z_capacitance_just_past_ten_percent_fails() {
        println!("Z capacitance: 10 % of the AC capacitance, just past and just within, above and below");
        for (written, measured, passes) in [
            (1.0999, 1.0, true),
            (1.1001, 1.0, false),
            (0.9001, 1.0, true),
            (0.8999, 1.0, false),
            (1.0, 1.1110, true),
            (1.0, 1.1112, false),
            (0.0015, 0.0012, false),
            (0.0012, 0.0015, false),
        ] {
            let comparison = compare("Z".into(), written, measured);
            println!("  written {written} measured {measured}: {:.4} times the bound", comparison.ratio);
            assert_eq!(comparison.passes(), passes, "written {written} measured {measured}");
        }
        assert!(!compare("Z".into(), f64::NAN, 0.0015).passes());
        assert!(!compare("Z".into(), 0.0015, 0.0).passes());
    }
}
