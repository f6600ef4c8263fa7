// Fit of one arc

use std::time::Instant;

use super::candidates::{candidates, family, log_transform, FAMILIES};
use super::tree::Cuts;
use super::{
    choose_least, fit_selecting, fit_tree, tree_candidates, Candidate, Figures, Identity, Model, Observation, Options,
    KIND,
};
use crate::bound::Bound;
use crate::config::Config;
use crate::measure::{Measured, Row};
use crate::plan::arcs::Arc;
use crate::plan::waveform::Waveform;
use crate::plan::Characterisation;
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};

/// Kind of a report written before the model tree was added
fn mlr() -> String {
    KIND.to_string()
}

/// Worst ratios of one kind of model fitted to a target
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Tried {
    pub kind: String,
    /// Basis of the chosen candidate, or why every candidate was refused
    pub model: String,
    /// Worst ratio to the write bound on the out-of-fold, test and selection points
    pub worst_ratio: Option<f64>,
    /// The same against the use case 1 bound
    pub use_ratio: Option<f64>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct TargetReport {
    pub target: String,
    /// Kind of the shipped model
    #[serde(default = "mlr")]
    pub kind: String,
    pub basis: String,
    pub terms: usize,
    pub transform: String,
    pub out_of_fold: Figures,
    pub test: Figures,
    pub selection: Figures,
    /// Worst of the three ratios against the write rule
    pub worst_ratio: f64,
    pub admitted: bool,
    /// Worst error over the use case 1 bound on the out-of-fold, test and selection points. A
    /// model within it is served by `guts delay`, written to Liberty or not.
    #[serde(default)]
    pub use_ratio: Option<f64>,
    /// The use case 1 bound of the fit, relative and in ns, which `use_ratio` is measured against
    pub use_bound: Bound,
    /// Best score of each basis family, the worse of its out-of-fold and selection ratios. It is
    /// None where every candidate was refused.
    pub families: Vec<(String, Option<f64>)>,
    /// Each kind fitted where the MLR missed the write rule, in the order tried
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub tried: Vec<Tried>,
}

/// The models of an arc, in the order of its targets, with their reports
pub struct ArcFit {
    pub cell: String,
    pub arc: Arc,
    pub models: Vec<Model>,
    pub reports: Vec<TargetReport>,
    /// Threads of the pool that fitted the candidates
    pub threads: usize,
}

impl ArcFit {
    /// Every model of the arc meets the write rule
    pub fn admitted(&self) -> bool {
        self.reports.iter().all(|report| report.admitted)
    }
}

/// Worst use ratio of some figures, None where one of them lacks it
fn use_ratio(figures: &[&Figures]) -> Option<f64> {
    figures.iter().map(|figures| figures.worst_use_ratio).try_fold(0.0, |worst: f64, ratio| Some(worst.max(ratio?)))
}

/// Whether a model tree ships in place of an MLR that misses the write bound, each given by its
/// worst ratio to the write bound and to the use bound. The tree ships where it meets the write
/// bound, or where only it meets the use bound.
fn ships_tree(mlr: (f64, Option<f64>), tree: (f64, Option<f64>)) -> bool {
    let within = |ratio: Option<f64>| ratio.is_some_and(|ratio| ratio <= 1.0);
    tree.0 <= 1.0 || (!within(mlr.1) && within(tree.1))
}

/// Worst ratio of a model to the write bound and to the use bound on the out-of-fold, test and
/// selection points
fn worst(model: &Model) -> Result<(f64, Option<f64>)> {
    let selection = model.selection.as_ref().context("the fit gave no selection figures")?;
    let ratio = model.out_of_fold.worst_ratio.max(model.test.worst_ratio).max(selection.worst_ratio);
    Ok((ratio, use_ratio(&[&model.out_of_fold, &model.test, selection])))
}

/// Normalised inputs in the order of the features
const INPUTS: [&str; 4] = ["supply", "temperature", "ln slew", "ln load"];

/// Worse of the out-of-fold and selection ratios, which ranks the candidates of a fit
fn score(model: &Model) -> Option<f64> {
    Some(model.out_of_fold.worst_ratio.max(model.selection.as_ref()?.worst_ratio))
}

/// Basis of a model, with the leaves of a model tree
fn described(model: &Model) -> String {
    match &model.tree {
        Some(tree) => match tree.first_cut() {
            Some((feature, threshold)) => format!(
                "model tree of {} leaves, first cut on {} at {threshold:.2}, {}",
                tree.leaves(),
                INPUTS[feature],
                model.basis
            ),
            None => format!("model tree of 1 leaf, {}", model.basis),
        },
        None => model.basis.to_string(),
    }
}

/// Coefficients of a model, those of every leaf of a model tree
fn terms(model: &Model) -> usize {
    match &model.tree {
        Some(tree) => tree.coefficients(),
        None => model.basis.terms(),
    }
}

/// Fit each target of an arc on its sample rows, rank the candidates on its
/// selection rows, and judge the chosen model against the write rule
pub fn fit_arc(
    config: &Config,
    waveform: &Waveform,
    generated: &str,
    cell: &str,
    arc: &Arc,
    rows: &[Row],
) -> Result<ArcFit> {
    // take seeds and bounds
    let use_bound = Bound::new(config.fit.use_relative, config.fit.use_absolute_ns)?;
    let options = Options {
        split_seed: config.fit.split_seed,
        fold_seed: config.fit.fold_seed,
        bound: Bound::new(config.fit.write_relative, config.fit.write_absolute_ns)?,
        use_bound: Some(use_bound),
    };

    // fit each target
    let mut models = Vec::new();
    let mut reports = Vec::new();
    for &(edge, quantity) in arc.key.targets() {
        // gather the target's points
        let mut sample = Vec::new();
        let mut selection = Vec::new();
        for row in rows {
            let Ok(values) = &row.values else { continue };
            let observation = Observation { point: row.condition, value: values[&(edge, quantity)] };
            if row.set.is_sample() {
                sample.push(observation);
            } else {
                selection.push(observation);
            }
        }

        // fit and choose
        let name = arc.key.target_name(edge, quantity);
        let log = log_transform(&sample, waveform, &arc.slews)?;
        let identity = Identity {
            generated: generated.to_string(),
            cell: cell.to_string(),
            arc: arc.key.name(),
            edge: edge.name().to_string(),
            quantity: quantity.name().to_string(),
        };
        let mut listed = candidates(config, arc, log);
        listed.extend(super::forms::candidates(config, arc, quantity, &sample, waveform)?);
        let (model, trials) = fit_selecting(&identity, &sample, &selection, &listed, &options)
            .with_context(|| format!("fitting {cell} {name}"))?;

        // score each family
        let families = FAMILIES
            .iter()
            .filter(|name| trials.iter().any(|trial| family(&trial.candidate) == **name))
            .map(|name| {
                let best = trials
                    .iter()
                    .filter(|trial| family(&trial.candidate) == *name)
                    .filter_map(|trial| trial.score())
                    .reduce(f64::min);
                (name.to_string(), best)
            })
            .collect();

        // try model trees where the MLR misses
        let mut tried = Vec::new();
        let mut shipped = (described(&model), model);
        if worst(&shipped.1)?.0 > 1.0 {
            let (mlr_worst, mlr_use) = worst(&shipped.1)?;
            tried.push(Tried {
                kind: KIND.to_string(),
                model: shipped.0.clone(),
                worst_ratio: Some(mlr_worst),
                use_ratio: mlr_use,
            });
            let mlr = Candidate { basis: shipped.1.basis.clone(), transform: shipped.1.transform };
            let mut trees = Vec::new();
            for cuts in [Cuts::Target, Cuts::Residual(mlr)] {
                let started = Instant::now();
                let grown = fit_tree(&identity, &sample, &selection, &tree_candidates(config, arc), &cuts, &options);
                eprintln!("guts: model tree {cuts} of {cell} {name} took {:.1} s", started.elapsed().as_secs_f64());
                match grown {
                    Ok((tree, _)) => {
                        let (tree_worst, tree_use) = worst(&tree)?;
                        let model = format!("{}, {cuts}", described(&tree));
                        tried.push(Tried {
                            kind: tree.kind.clone(),
                            model: model.clone(),
                            worst_ratio: Some(tree_worst),
                            use_ratio: tree_use,
                        });
                        trees.push((model, tree));
                    }
                    Err(error) => tried.push(Tried {
                        kind: super::TREE_KIND.to_string(),
                        model: format!("{cuts}: {}", format!("{error:#}").split("; ").next().unwrap_or_default()),
                        worst_ratio: None,
                        use_ratio: None,
                    }),
                }
            }

            // rank the trees as their candidates are ranked, and ship the best where it helps
            let scores: Vec<Option<(f64, usize)>> =
                trees.iter().map(|(_, tree)| Some((score(tree)?, tree.tree.as_ref()?.leaves()))).collect();
            if let Some(best) = choose_least(&scores) {
                let tree = trees.swap_remove(best);
                if ships_tree((mlr_worst, mlr_use), worst(&tree.1)?) {
                    shipped = tree;
                }
            }
        }

        // judge against the write rule
        let (basis, model) = shipped;
        let selection = model.selection.clone().context("the fit gave no selection figures")?;
        let (worst_ratio, served) = worst(&model)?;
        reports.push(TargetReport {
            target: name,
            kind: model.kind.clone(),
            basis,
            terms: terms(&model),
            transform: model.transform.to_string(),
            out_of_fold: model.out_of_fold.clone(),
            test: model.test.clone(),
            selection,
            worst_ratio,
            admitted: worst_ratio <= 1.0,
            use_ratio: served,
            use_bound,
            families,
            tried,
        });
        models.push(model);
    }
    let threads = rayon::current_num_threads();
    Ok(ArcFit { cell: cell.to_string(), arc: arc.clone(), models, reports, threads })
}

/// Fit every planned arc on its measured rows, on a pool of `threads` threads
pub fn characterisation(
    config: &Config,
    waveform: &Waveform,
    generated: &str,
    work: &Characterisation,
    measured: &Measured,
    threads: usize,
) -> Result<Vec<ArcFit>> {
    let pool = super::pool(threads)?;
    pool.install(|| {
        let mut fits = Vec::new();
        for (item, rows) in work.arcs.iter().zip(&measured.rows) {
            eprintln!("guts: fitting {} {} on {threads} threads", item.cell, item.arc.key.name());
            fits.push(fit_arc(config, waveform, generated, &item.cell, &item.arc, rows)?);
        }
        Ok(fits)
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::condition::Condition;

    fn figures(use_ratio: Option<f64>) -> Figures {
        Figures {
            rows: 10,
            worst_ratio: 0.5,
            worst_point: Condition { supply: 1.8, temperature: 25.0, slew: 0.1, load: 0.01 },
            rmse: 0.001,
            r_squared: 0.99,
            worst_relative: 0.01,
            worst_absolute: 0.001,
            histogram: vec![0; 12],
            worst_use_ratio: use_ratio,
        }
    }

    #[test]
    fn a_tree_ships_only_where_it_meets_a_bound_that_the_mlr_misses() {
        println!("shipping order: the MLR keeps its place unless the tree meets a bound that it misses");
        let cases = [
            ((1.20, Some(0.72)), (0.99, Some(0.59)), true),
            ((1.20, Some(0.72)), (1.01, Some(0.61)), false),
            ((1.80, Some(1.08)), (1.60, Some(0.96)), true),
            ((1.80, Some(1.08)), (1.70, Some(1.02)), false),
            ((1.60, Some(0.96)), (1.80, Some(1.08)), false),
            ((1.80, None), (1.60, Some(0.96)), true),
            ((1.20, Some(0.72)), (1.10, None), false),
        ];
        for (mlr, tree, ships) in cases {
            println!("  MLR {mlr:?}, tree {tree:?}: ships the tree {ships}");
            assert_eq!(ships_tree(mlr, tree), ships);
        }
    }

    #[test]
    fn the_use_ratio_is_the_worst_of_the_three_sets() {
        println!("use ratio: the worst of out-of-fold, test and selection, in any order, none if one lacks it");
        let (low, high, middle) = (figures(Some(0.5)), figures(Some(1.2)), figures(Some(0.3)));
        assert_eq!(use_ratio(&[&low, &high, &middle]), Some(1.2));
        assert_eq!(use_ratio(&[&middle, &low, &high]), Some(1.2));
        assert_eq!(use_ratio(&[&high, &middle, &low]), Some(1.2));
        assert_eq!(use_ratio(&[&low, &figures(None), &middle]), None);
    }
}
