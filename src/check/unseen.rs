// Shipped models against direct runs at the acceptance points

use super::compare::{verdict, write_report, Comparison};
use super::use_bound;
use crate::condition::Condition;
use crate::config::Config;
use crate::fit::Model;
use crate::liberty;
use crate::measure;
use crate::models::{CellModels, KitCell};
use crate::plan::arcs::Arc;
use crate::plan::sample::{self, Set};
use crate::plan::{Netlist, Shipped, Testbench};
use crate::simulate::Simulator;
use crate::target::Edge;
use anyhow::{ensure, Context, Result};
use std::path::Path;

/// An arc under check: its cell, its acceptance points, its models and the output edges that
/// `guts delay` serves
pub type Checked = (String, Arc, Vec<Condition>, Vec<Model>, Vec<Edge>);

/// Testbenches of the acceptance points of every shipped model of every
/// configured cell, on the kit's own netlist. A configured cell with no
/// models fails the check.
pub fn testbenches(config: &Config, shipped: &Shipped, build: &Path) -> Result<(Vec<Testbench>, Vec<Checked>)> {
    let mut checked: Vec<Checked> = Vec::new();
    let mut testbenches = Vec::new();
    let expected = liberty::build::expected(&shipped.header, &shipped.process, config)?;
    for cell in &config.cells {
        let plan = shipped.plan(cell)?;
        let models = CellModels::open(build, &KitCell::of(plan), &expected)?;
        let settle = config.settle.get(cell).with_context(|| format!("no settle estimate for {cell}"))?;
        for arc in &plan.arcs {
            // take the edges that guts delay serves, every written edge among them
            let summary = models.summary.arc(&arc.key.name())?;
            let edges: Vec<Edge> =
                [Edge::Rise, Edge::Fall].into_iter().filter(|edge| summary.edge_served(*edge)).collect();
            if edges.is_empty() {
                continue;
            }

            // draw the acceptance points
            let seed = sample::arc_seed(cell, &arc.key);
            let points = sample::unseen(config, arc, Set::Acceptance, seed)?;

            // keep them apart
            let mut known = sample::sample(config, cell, arc, seed)?;
            known.extend(sample::unseen(config, arc, Set::Selection, seed)?);
            sample::check_apart(&known, &points)?;

            // add the arc's testbench
            let conditions: Vec<Condition> = points.iter().map(|(_, condition)| *condition).collect();
            testbenches.push(Testbench::Arc {
                cell: cell.clone(),
                inputs: plan.inputs.clone(),
                arc: arc.clone(),
                netlist: Netlist::Kit,
                conditions: conditions.clone(),
                settle: settle.clone(),
            });
            checked.push((cell.clone(), arc.clone(), conditions, models.arc_models(&arc.key)?, edges));
        }
    }
    ensure!(!checked.is_empty(), "guts check unseen: no shipped model to check");
    Ok((testbenches, checked))
}

/// `guts check unseen`. Every shipped model is compared with direct runs at the acceptance
/// points, which no basis study, choice or write rule reads.
pub fn run(config: Config, jobs: usize, build: &Path) -> Result<()> {
    // plan each admitted arc before the simulator starts
    let bound = use_bound(&config)?;
    let shipped = Shipped::read(&config)?;
    let (testbenches, checked) = testbenches(&config, &shipped, build)?;
    let simulator = Simulator::open(&shipped.kit, &shipped.header, &shipped.process, build, jobs)?;

    // simulate and compare
    let answers = simulator.run(&testbenches, "check unseen")?;
    let mut comparisons = Vec::new();
    let mut failures = Vec::new();
    for ((cell, arc, conditions, models, edges), answers) in checked.iter().zip(answers) {
        for (condition, values) in conditions.iter().zip(measure::arc_values(arc, &answers)?) {
            let at = format!(
                "{:.3} V {:.1} C slew {:.4} load {:.5}",
                condition.supply, condition.temperature, condition.slew, condition.load
            );

            // set failed conditions aside
            let values = match values {
                Ok(values) => values,
                Err(error) => {
                    failures.push(format!("run of {cell} {} at {at}: {error}", arc.key.name()));
                    continue;
                }
            };

            // compare each target
            for ((edge, quantity), model) in arc.key.targets().iter().zip(models) {
                if !edges.contains(edge) {
                    continue;
                }
                comparisons.push(Comparison::new(
                    format!("{cell} {} at {at}", arc.key.target_name(*edge, *quantity)),
                    model.predict(condition)?,
                    values[&(*edge, *quantity)],
                    bound,
                ));
            }
        }
    }

    // write the report and verdict
    write_report(
        build,
        "check_unseen",
        "Shipped models against direct runs at the acceptance points",
        &comparisons,
        &failures,
    )?;
    verdict("guts check unseen", &comparisons, &failures)
}
