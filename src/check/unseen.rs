// Shipped models against direct runs at the acceptance points

use super::compare::{verdict, write_report, Comparison};
use super::use_bound;
use crate::bound::Bound;
use crate::condition::Condition;
use crate::config::Config;
use crate::fit::{round, Beyond, Model};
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

/// Comparison of a model's prediction with a direct run. A prediction that the model refuses
/// because it lies more than one span beyond its measured values is a value over the bound,
/// since `guts delay` gives no answer there. Any other refusal stops the check.
pub fn compare(what: String, model: &Model, condition: &Condition, measured: f64, bound: Bound) -> Result<Comparison> {
    let error = match model.predict(condition) {
        Ok(predicted) => return Ok(Comparison::new(what, predicted, measured, bound)),
        Err(error) => error,
    };
    let Some(beyond) = error.downcast_ref::<Beyond>() else { return Err(error) };
    Ok(Comparison {
        what: format!(
            "{what} (refused by the model, more than one span beyond its values {} ns to {} ns)",
            round(beyond.values.min),
            round(beyond.values.max)
        ),
        expected: beyond.value,
        measured,
        ratio: f64::INFINITY,
    })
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
                comparisons.push(compare(
                    format!("{cell} {} at {at}", arc.key.target_name(*edge, *quantity)),
                    model,
                    condition,
                    values[&(*edge, *quantity)],
                    bound,
                )?);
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::compare::{judge, MISS_TEXT};
    use crate::fit::Range;
    use crate::target::Quantity;

    const ARC: &str = "A_Y_combinational_positive_unate";

    fn bound() -> Bound {
        Bound::new(0.05, 0.002).unwrap()
    }

    /// The fixture's constant model of 0.2 ns, fitted to values from `least` ns to 0.3 ns
    fn constant(least: f64) -> Model {
        let mut model = crate::models::tests::model(ARC, Edge::Rise, Quantity::Delay);
        model.values = Range { min: least, max: 0.3 };
        model
    }

    fn middle() -> Condition {
        Condition { supply: 1.8, temperature: 25.0, slew: 0.1, load: 0.01 }
    }

    #[test]
    fn a_refused_prediction_is_a_value_over_the_bound() {
        println!("check unseen: a prediction past one span of the values is a miss with the usual text");
        // The span rule refuses 0.2 ns once the least value passes 0.25 ns, the greatest being 0.3 ns.
        for (least, refused) in [(0.25 - 1e-9, false), (0.25 + 1e-9, true)] {
            let comparison = compare("c rise delay".into(), &constant(least), &middle(), 0.2, bound()).unwrap();
            let verdict = judge("guts check unseen", std::slice::from_ref(&comparison), &[]);
            println!("  values from {least} ns: {}", verdict.lines[0]);
            assert_eq!(!verdict.passed, refused, "{}", verdict.text());
            if refused {
                assert_eq!(comparison.expected, 0.2, "the refused value is shown");
                assert!(verdict.lines[0].contains(MISS_TEXT), "{}", verdict.text());
                assert!(verdict.lines[0].contains("refused by the model"), "{}", verdict.text());
                assert_eq!(verdict.summary(), "guts check unseen: FAIL, 1 value over the bound");
            }
        }

        // judge a served value either side of the bound
        let model = constant(0.1);
        assert!(compare("c".into(), &model, &middle(), 0.2 / 1.05 + 1e-6, bound()).unwrap().passes());
        assert!(!compare("c".into(), &model, &middle(), 0.2 / 1.05 - 1e-6, bound()).unwrap().passes());
    }

    #[test]
    fn any_other_refusal_stops_the_check() {
        println!("check unseen: a point outside the fitted range or a garbled model stops the check");
        let outside = Condition { supply: 2.5, ..middle() };
        let error = format!("{:#}", compare("c".into(), &constant(0.1), &outside, 0.2, bound()).unwrap_err());
        println!("  outside: {error}");
        assert!(error.contains("vdd"), "{error}");
        let mut garbled = constant(0.1);
        garbled.coefficients = vec![0.2, 0.1];
        let error = format!("{:#}", compare("c".into(), &garbled, &middle(), 0.2, bound()).unwrap_err());
        println!("  garbled: {error}");
        assert!(error.contains("coefficients"), "{error}");
    }
}
