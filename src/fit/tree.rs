// Model tree

use anyhow::{bail, ensure, Context, Result};
use nalgebra::{DMatrix, DVector};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

use super::basis::Layout;
use super::split::{Cut, Search, FEATURES};
use super::{
    choose_least, judged, solve, weighted, Basis, Candidate, Figures, Fitted, Identity, Model, Observation, Options,
    Prepared, Rows, Transform, FOLDS, TREE_KIND,
};
use crate::condition::Condition;
use crate::config::Config;
use crate::plan::arcs::Arc;

/// Share of the normalised range by which a leaf's rows reach beyond its bounds, and half the
/// width of the band across which two sides of a split are blended
pub const BAND: f64 = 0.1;

/// Leaf counts tried
pub const LEAVES: [usize; 3] = [2, 3, 4];

/// Response on which the split search of a model tree cuts
#[derive(Debug, Clone, PartialEq)]
pub enum Cuts {
    /// The fitted target, which is the value itself for the mixed bases
    Target,
    /// The size of the miss of this MLR candidate over the write bound. Its sign is dropped,
    /// because the residual of a least-squares fit averages near zero over any broad region.
    Residual(Candidate),
}

impl std::fmt::Display for Cuts {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Cuts::Target => write!(f, "cut on the target"),
            Cuts::Residual(_) => write!(f, "cut on the MLR residual"),
        }
    }
}

/// Response of the split search on the fitting rows for each fold, and for the refit
#[derive(Debug, Clone)]
struct Responses {
    folds: Vec<Vec<f64>>,
    every: Vec<f64>,
}

/// Splits and leaves of a model tree on the normalised features. The prediction blends the two
/// sides of a split linearly across threshold +/- band, so it is continuous.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Tree {
    pub band: f64,
    pub root: Node,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(tag = "node", rename_all = "snake_case")]
pub enum Node {
    /// Rows with the feature below the threshold go below
    Split { feature: usize, threshold: f64, below: Box<Node>, above: Box<Node> },
    /// Coefficients of the listed terms of the basis, in rising order
    Leaf { terms: Vec<usize>, coefficients: Vec<f64> },
}

/// Cross-validation result of one basis grown to one leaf count
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct TreeTrial {
    pub candidate: Candidate,
    pub leaves: usize,
    /// Terms of the basis; a leaf may keep fewer
    pub terms: usize,
    pub result: Result<Figures, String>,
    pub selection: Option<Figures>,
}

impl TreeTrial {
    pub fn score(&self) -> Option<f64> {
        let out_of_fold = self.result.as_ref().ok()?.worst_ratio;
        Some(self.selection.as_ref().map_or(out_of_fold, |figures| out_of_fold.max(figures.worst_ratio)))
    }
}

impl Tree {
    /// Fitted target at normalised features `x`, whose basis terms are `row`
    pub fn evaluate(&self, row: &[f64], x: &[f64; FEATURES]) -> f64 {
        self.root.evaluate(row, x, self.band)
    }

    pub fn leaves(&self) -> usize {
        self.root.leaves()
    }

    /// Input and threshold of the first cut, None for a lone leaf
    pub fn first_cut(&self) -> Option<(usize, f64)> {
        match &self.root {
            Node::Split { feature, threshold, .. } => Some((*feature, *threshold)),
            Node::Leaf { .. } => None,
        }
    }

    /// Coefficients of every leaf together
    pub fn coefficients(&self) -> usize {
        self.root.coefficients()
    }

    /// Refuse a tree that its basis of `terms` terms cannot evaluate
    pub fn check(&self, terms: usize) -> Result<()> {
        ensure!(
            self.band.is_finite() && self.band > 0.0 && self.band <= 0.5,
            "model tree band {} is not above 0 and at most 0.5",
            self.band
        );
        ensure!(self.leaves() >= 2, "a model tree needs at least two leaves");
        self.root.check(terms)
    }
}

impl Node {
    fn evaluate(&self, row: &[f64], x: &[f64; FEATURES], band: f64) -> f64 {
        match self {
            Node::Leaf { terms, coefficients } => terms.iter().zip(coefficients).map(|(&term, c)| c * row[term]).sum(),
            Node::Split { feature, threshold, below, above } => {
                let share = ((x[*feature] - threshold + band) / (2.0 * band)).clamp(0.0, 1.0);
                if share == 0.0 {
                    below.evaluate(row, x, band)
                } else if share == 1.0 {
                    above.evaluate(row, x, band)
                } else {
                    (1.0 - share) * below.evaluate(row, x, band) + share * above.evaluate(row, x, band)
                }
            }
        }
    }

    fn leaves(&self) -> usize {
        match self {
            Node::Leaf { .. } => 1,
            Node::Split { below, above, .. } => below.leaves() + above.leaves(),
        }
    }

    fn coefficients(&self) -> usize {
        match self {
            Node::Leaf { coefficients, .. } => coefficients.len(),
            Node::Split { below, above, .. } => below.coefficients() + above.coefficients(),
        }
    }

    fn check(&self, basis_terms: usize) -> Result<()> {
        match self {
            Node::Leaf { terms, coefficients } => {
                ensure!(!terms.is_empty(), "a model tree leaf holds no terms");
                ensure!(
                    terms.len() == coefficients.len(),
                    "a model tree leaf lists {} terms and {} coefficients",
                    terms.len(),
                    coefficients.len()
                );
                ensure!(terms.windows(2).all(|pair| pair[0] < pair[1]), "the terms of a model tree leaf must rise");
                ensure!(
                    terms.iter().all(|&term| term < basis_terms),
                    "a model tree leaf names a term beyond the {basis_terms} of its basis"
                );
                ensure!(
                    coefficients.iter().all(|value| value.is_finite()),
                    "a model tree leaf holds a coefficient that is not finite"
                );
                Ok(())
            }
            Node::Split { feature, threshold, below, above } => {
                ensure!(*feature < FEATURES, "a model tree splits on feature {feature}; there are {FEATURES}");
                ensure!(
                    threshold.is_finite() && *threshold > 0.0 && *threshold < 1.0,
                    "a model tree split threshold {threshold} does not lie inside the normalised range"
                );
                below.check(basis_terms)?;
                above.check(basis_terms)
            }
        }
    }
}

/// Bases of the leaves. A leaf holds a half or a quarter of the rows, so the bases are the
/// smaller ones of the mixed family, and the split at a knot is tried at every inner slew.
pub fn tree_candidates(config: &Config, arc: &Arc) -> Vec<Candidate> {
    let caps = [
        config.sample.supplies.len().saturating_sub(1) as u32,
        config.sample.temperatures.len().saturating_sub(1) as u32,
    ];
    let knots = arc.slews.iter().skip(1).take(arc.slews.len().saturating_sub(2));

    // list the plain mixed bases
    let mut bases = Vec::new();
    for (degree, load_degree, slew_degree) in [(3, 1, 1), (3, 2, 2), (4, 2, 2), (3, 3, 3), (4, 3, 3)] {
        bases.push(Basis::Mixed { degree, load_degree, slew_degree, condition_caps: caps, load_cap: None });
    }

    // split them at each knot
    for &knot in knots {
        for (degree, load_degree, slew_degree, knot_degree) in [(3, 2, 2, 2), (4, 3, 3, 2)] {
            bases.push(Basis::MixedKnot { degree, load_degree, slew_degree, knot, knot_degree, condition_caps: caps });
        }
    }
    bases.into_iter().map(|basis| Candidate { basis, transform: Transform::Weighted }).collect()
}

/// Grow a model tree of each basis and leaf count on the folds and split of the target's MLR
/// fit, cutting on `cuts`, judge each by cross-validation and on the selection points, and keep
/// the best
pub fn fit_tree(
    identity: &Identity,
    observations: &[Observation],
    selection: &[Observation],
    candidates: &[Candidate],
    cuts: &Cuts,
    options: &Options,
) -> Result<(Model, Vec<TreeTrial>)> {
    super::check_inputs(identity, observations, candidates, options)?;
    let prepared = Prepared::new(observations, options)?;
    let residuals = match cuts {
        Cuts::Target => None,
        Cuts::Residual(mlr) => Some(residuals(mlr, &prepared, options).context("residuals of the MLR")?),
    };

    // try every basis
    let tried: Vec<(Vec<TreeTrial>, Vec<Option<Tree>>)> = candidates
        .par_iter()
        .map(|candidate| try_basis(candidate, &prepared, residuals.as_ref(), selection, options))
        .collect();
    let mut trials = Vec::new();
    let mut trees = Vec::new();
    for (basis_trials, basis_trees) in tried {
        trials.extend(basis_trials);
        trees.extend(basis_trees);
    }

    // choose the best tree
    let scores: Vec<Option<(f64, usize)>> = trials.iter().map(|trial| Some((trial.score()?, trial.leaves))).collect();
    let Some(index) = choose_least(&scores) else {
        let reasons: Vec<String> = trials
            .iter()
            .map(|trial| {
                let reason = trial.result.as_ref().err().map_or("", |reason| reason);
                format!("{} in {} leaves: {reason}", trial.candidate, trial.leaves)
            })
            .collect();
        bail!("every model tree was refused: {}", reasons.join("; "));
    };
    let trial = &trials[index];
    let tree = trees[index].clone().context("the chosen model tree was not refitted")?;
    let out_of_fold = trial.result.clone().map_err(anyhow::Error::msg)?;

    // judge on the test set
    let layout = trial.candidate.basis.layout(&prepared.bounds)?;
    let transform = trial.candidate.transform;
    let test = prepared.judge_test(options, |x, point| transform.inverse(evaluate(&tree, &layout, x), point))?;

    // assemble the model
    let fitted =
        Fitted { kind: TREE_KIND, candidate: trial.candidate.clone(), coefficients: Vec::new(), tree: Some(tree) };
    let selection_figures = trial.selection.clone();
    Ok((prepared.model(identity, options, fitted, out_of_fold, test, selection_figures), trials))
}

/// Trials of one basis at every leaf count, with the trees refitted on every fitting row. The
/// search cuts on `residuals` where given, else on the fitted target.
fn try_basis(
    candidate: &Candidate,
    prepared: &Prepared,
    residuals: Option<&Responses>,
    selection: &[Observation],
    options: &Options,
) -> (Vec<TreeTrial>, Vec<Option<Tree>>) {
    let trial = |leaves: usize, result: Result<Figures, String>, selection: Option<Figures>| TreeTrial {
        candidate: candidate.clone(),
        leaves,
        terms: candidate.basis.terms(),
        result,
        selection,
    };

    // cross-validate
    let validated = responses(candidate, prepared, residuals)
        .and_then(|responses| Ok((cross_validate(candidate, prepared, &responses, options)?, responses)));
    let (out_of_fold, responses) = match validated {
        Ok(validated) => validated,
        Err(error) => {
            let reason = format!("{error:#}");
            let trials = LEAVES.iter().map(|&leaves| trial(leaves, Err(reason.clone()), None)).collect();
            return (trials, vec![None; LEAVES.len()]);
        }
    };

    // refit on every fitting row and judge the selection points
    let refitted = refit(candidate, prepared, &responses.every, options);
    let mut trials = Vec::new();
    let mut trees = Vec::new();
    for (index, (&leaves, result)) in LEAVES.iter().zip(out_of_fold).enumerate() {
        let tree = match (&result, &refitted) {
            (Ok(_), Ok(trees)) => trees.get(index).cloned().flatten(),
            _ => None,
        };
        let judged = match (&result, &refitted, &tree) {
            (Err(_), _, _) => Ok(None),
            (_, Err(error), _) => Err(format!("refit: {error:#}")),
            (_, _, None) => Err(format!("the refit did not grow to {leaves} leaves")),
            (_, _, Some(tree)) if !selection.is_empty() => {
                judge_selection(tree, candidate, prepared, selection, options)
                    .map(Some)
                    .map_err(|error| format!("selection points: {error:#}"))
            }
            _ => Ok(None),
        };
        match judged {
            Ok(figures) => {
                trials.push(trial(leaves, result, figures));
                trees.push(tree);
            }
            Err(reason) => {
                trials.push(trial(leaves, Err(reason), None));
                trees.push(None);
            }
        }
    }
    (trials, trees)
}

/// Out-of-fold figures of a basis at each leaf count, each fold growing its own trees
fn cross_validate(
    candidate: &Candidate,
    prepared: &Prepared,
    responses: &Responses,
    options: &Options,
) -> Result<Vec<Result<Figures, String>>> {
    let rows = &prepared.rows;
    let layout = candidate.basis.layout(&prepared.bounds)?;
    let (design, targets) = weighted(&layout, candidate, rows, options)?;

    // A leaf needs twice its terms in a fold's training part.
    let least_leaf = 2 * candidate.basis.terms();

    // grow and fit each fold on the others
    let mut predictions = vec![vec![0.0; rows.values.len()]; LEAVES.len()];
    let mut refused: Vec<Option<String>> = vec![None; LEAVES.len()];
    for fold in 0..FOLDS {
        let kept: Vec<usize> = (0..rows.values.len()).filter(|&row| prepared.fold_of[row] != fold).collect();
        let search = Search::new(&rows.features, &responses.folds[fold], least_leaf)?;
        let shapes = grow(&search, &kept, LEAVES[LEAVES.len() - 1]).with_context(|| format!("fold {fold}"))?;
        for (slot, &leaves) in LEAVES.iter().enumerate() {
            if refused[slot].is_some() {
                continue;
            }
            let Some(shape) = shapes.iter().find(|shape| shape.regions.len() == leaves) else {
                refused[slot] = Some(format!("fold {fold} cannot grow {leaves} leaves of {least_leaf} rows or more"));
                continue;
            };
            let tree = match fit_leaves(shape, &layout, &design, &targets, rows, &kept) {
                Ok(tree) => tree,
                Err(error) => {
                    refused[slot] = Some(format!("fold {fold}, {leaves} leaves: {error:#}"));
                    continue;
                }
            };
            for row in (0..rows.values.len()).filter(|&row| prepared.fold_of[row] == fold) {
                let target = evaluate(&tree, &layout, &rows.features[row]);
                predictions[slot][row] = candidate.transform.inverse(target, &rows.points[row]);
            }
        }
    }

    // judge each leaf count
    Ok(LEAVES
        .iter()
        .enumerate()
        .map(|(slot, _)| match &refused[slot] {
            Some(reason) => Err(reason.clone()),
            None => {
                judged(&rows.points, &rows.values, &predictions[slot], options).map_err(|error| format!("{error:#}"))
            }
        })
        .collect())
}

/// Trees of each leaf count grown and fitted on every fitting row, None where one cannot grow
fn refit(candidate: &Candidate, prepared: &Prepared, response: &[f64], options: &Options) -> Result<Vec<Option<Tree>>> {
    let rows = &prepared.rows;
    let layout = candidate.basis.layout(&prepared.bounds)?;
    let (design, targets) = weighted(&layout, candidate, rows, options)?;

    // Scale the least leaf up from the smallest fold's training part, so that a fold's share of
    // each leaf would still hold twice the terms.
    let everything: Vec<usize> = (0..rows.values.len()).collect();
    let least_leaf = (2 * candidate.basis.terms() * everything.len()).div_ceil(prepared.smallest_training);
    let search = Search::new(&rows.features, response, least_leaf)?;
    let shapes = grow(&search, &everything, LEAVES[LEAVES.len() - 1])?;

    // fit the leaves
    LEAVES
        .iter()
        .map(|&leaves| match shapes.iter().find(|shape| shape.regions.len() == leaves) {
            Some(shape) => fit_leaves(shape, &layout, &design, &targets, rows, &everything).map(Some),
            None => Ok(None),
        })
        .collect()
}

/// Figures on the selection points of a refitted tree
fn judge_selection(
    tree: &Tree,
    candidate: &Candidate,
    prepared: &Prepared,
    selection: &[Observation],
    options: &Options,
) -> Result<Figures> {
    let layout = candidate.basis.layout(&prepared.bounds)?;
    let mut predictions = Vec::with_capacity(selection.len());
    for observation in selection {
        let x = prepared.bounds.normalise(&observation.point)?;
        predictions.push(candidate.transform.inverse(evaluate(tree, &layout, &x), &observation.point));
    }
    let points: Vec<Condition> = selection.iter().map(|observation| observation.point).collect();
    let values: Vec<f64> = selection.iter().map(|observation| observation.value).collect();
    judged(&points, &values, &predictions, options)
}

/// Response of the split search for a leaf basis: `residuals` where given, else the fitted
/// target after the basis transform, the same in every fold
fn responses(candidate: &Candidate, prepared: &Prepared, residuals: Option<&Responses>) -> Result<Responses> {
    if let Some(residuals) = residuals {
        return Ok(residuals.clone());
    }
    let rows = &prepared.rows;
    let every: Vec<f64> = rows
        .values
        .iter()
        .zip(&rows.points)
        .map(|(value, point)| candidate.transform.forward(*value, point))
        .collect::<Result<_>>()?;
    Ok(Responses { folds: vec![every.clone(); FOLDS], every })
}

/// Size of the residual of the MLR candidate `mlr` over the write bound at every fitting row,
/// with the MLR fitted on each fold's training part for that fold and on every fitting row for
/// the refit. A fold's held-out rows get a residual too, but its search never sees them.
fn residuals(mlr: &Candidate, prepared: &Prepared, options: &Options) -> Result<Responses> {
    let rows = &prepared.rows;
    ensure!(
        2 * mlr.basis.terms() <= prepared.smallest_training,
        "the MLR's {} terms are more than half of the {} rows in the smallest fold training part",
        mlr.basis.terms(),
        prepared.smallest_training
    );
    let layout = mlr.basis.layout(&prepared.bounds)?;
    let (design, targets) = weighted(&layout, mlr, rows, options)?;

    // fit the MLR on some rows and measure its misses
    let missed = |kept: &[usize]| -> Result<Vec<f64>> {
        let coefficients = solve(&design.select_rows(kept), &targets.select_rows(kept))?;
        (0..rows.values.len())
            .map(|row| {
                let target = layout.evaluate(&rows.features[row], coefficients.as_slice());
                let predicted = mlr.transform.inverse(target, &rows.points[row]);
                let ratio = options.bound.ratio(predicted, rows.values[row]);
                ensure!(ratio.is_finite(), "the MLR misses row {row} by a ratio of {ratio}");
                Ok(ratio)
            })
            .collect()
    };

    // take each fold and every row
    let folds = (0..FOLDS)
        .map(|fold| {
            let kept: Vec<usize> = (0..rows.values.len()).filter(|&row| prepared.fold_of[row] != fold).collect();
            missed(&kept).with_context(|| format!("fold {fold}"))
        })
        .collect::<Result<Vec<_>>>()?;
    let every: Vec<usize> = (0..rows.values.len()).collect();
    Ok(Responses { folds, every: missed(&every)? })
}

fn evaluate(tree: &Tree, layout: &Layout, x: &[f64; FEATURES]) -> f64 {
    let mut row = vec![0.0; layout.terms()];
    layout.row(x, &mut row);
    tree.evaluate(&row, x)
}

/// Box of a leaf and the rows that fall in it
#[derive(Debug, Clone)]
struct Region {
    low: [f64; FEATURES],
    high: [f64; FEATURES],
    rows: Vec<usize>,
}

/// Splits of a grown tree, its leaves numbered into `regions`
#[derive(Debug, Clone)]
enum Grown {
    Leaf(usize),
    Split { feature: usize, threshold: f64, below: Box<Grown>, above: Box<Grown> },
}

#[derive(Debug, Clone)]
struct Shape {
    root: Grown,
    regions: Vec<Region>,
}

impl Grown {
    /// Replace leaf `leaf` by a split whose lower side keeps its number
    fn part(&mut self, leaf: usize, feature: usize, threshold: f64, new: usize) -> bool {
        match self {
            Grown::Leaf(number) if *number == leaf => {
                *self = Grown::Split {
                    feature,
                    threshold,
                    below: Box::new(Grown::Leaf(leaf)),
                    above: Box::new(Grown::Leaf(new)),
                };
                true
            }
            Grown::Leaf(_) => false,
            Grown::Split { below, above, .. } => {
                below.part(leaf, feature, threshold, new) || above.part(leaf, feature, threshold, new)
            }
        }
    }
}

/// Shapes of 1 to `most` leaves grown best-first from `rows`: each step cuts the leaf whose best
/// cut gains the most, the earlier leaf on a tie. Growth stops early where no leaf can be cut.
fn grow(search: &Search, rows: &[usize], most: usize) -> Result<Vec<Shape>> {
    // start from one leaf
    let whole = Region { low: [0.0; FEATURES], high: [1.0; FEATURES], rows: rows.to_vec() };
    let mut cuts = vec![best_cut(search, &whole.rows)?];
    let mut shape = Shape { root: Grown::Leaf(0), regions: vec![whole] };
    let mut shapes = vec![shape.clone()];

    // cut the leaf of greatest gain
    while shape.regions.len() < most {
        let mut chosen: Option<(usize, f64)> = None;
        for (leaf, cut) in cuts.iter().enumerate() {
            if let Some(cut) = cut {
                if chosen.is_none_or(|(_, gain)| cut.gain > gain) {
                    chosen = Some((leaf, cut.gain));
                }
            }
        }
        let Some((leaf, _)) = chosen else { break };
        let cut = cuts[leaf].take().context("a chosen leaf has no cut")?;

        // part its box and rows
        let new = shape.regions.len();
        let mut above = shape.regions[leaf].clone();
        let below = &mut shape.regions[leaf];
        below.high[cut.feature] = cut.threshold;
        below.rows = cut.left;
        above.low[cut.feature] = cut.threshold;
        above.rows = cut.right;
        ensure!(shape.root.part(leaf, cut.feature, cut.threshold, new), "leaf {leaf} is missing from the tree");
        cuts[leaf] = best_cut(search, &shape.regions[leaf].rows)?;
        cuts.push(best_cut(search, &above.rows)?);
        shape.regions.push(above);
        shapes.push(shape.clone());
    }
    Ok(shapes)
}

fn best_cut(search: &Search, rows: &[usize]) -> Result<Option<Cut>> {
    if rows.len() < 2 * search.least_leaf() {
        return Ok(None);
    }
    search.best(rows, &[0, 1, 2, 3])
}

/// Fit each leaf of a shape on the `fitting` rows within the band of its box
fn fit_leaves(
    shape: &Shape,
    layout: &Layout,
    design: &DMatrix<f64>,
    targets: &DVector<f64>,
    rows: &Rows,
    fitting: &[usize],
) -> Result<Tree> {
    let mut leaves = Vec::with_capacity(shape.regions.len());
    for (number, region) in shape.regions.iter().enumerate() {
        // widen the box by the band
        let low = region.low.map(|value| (value - BAND).max(0.0));
        let high = region.high.map(|value| (value + BAND).min(1.0));
        let members: Vec<usize> = fitting
            .iter()
            .copied()
            .filter(|&row| (0..FEATURES).all(|f| rows.features[row][f] >= low[f] && rows.features[row][f] <= high[f]))
            .collect();

        // keep the terms the leaf supports
        let terms = layout.kept(&low, &high);
        ensure!(
            2 * terms.len() <= region.rows.len(),
            "leaf {number} holds {} rows, fewer than twice its {} terms",
            region.rows.len(),
            terms.len()
        );
        let coefficients = solve(&design.select_rows(&members).select_columns(&terms), &targets.select_rows(&members))
            .with_context(|| format!("leaf {number}"))?;
        leaves.push(Some(Node::Leaf { terms, coefficients: coefficients.as_slice().to_vec() }));
    }
    Ok(Tree { band: BAND, root: node(&shape.root, &mut leaves)? })
}

fn node(grown: &Grown, leaves: &mut [Option<Node>]) -> Result<Node> {
    Ok(match grown {
        Grown::Leaf(number) => leaves[*number].take().context("a leaf is reached twice")?,
        Grown::Split { feature, threshold, below, above } => Node::Split {
            feature: *feature,
            threshold: *threshold,
            below: Box::new(node(below, leaves)?),
            above: Box::new(node(above, leaves)?),
        },
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bound::Bound;
    use crate::fit::tests::point_at;
    use crate::fit::{fit, Range};
    use crate::rng::Rng;

    const NOTICE: &str = "Generated by guts run from its own ngspice runs; do not edit.";

    fn options() -> Options {
        Options {
            split_seed: 17,
            fold_seed: 29,
            bound: Bound::new(0.03, 0.0012).unwrap(),
            use_bound: Some(Bound::new(0.05, 0.002).unwrap()),
        }
    }

    fn identity() -> Identity {
        Identity {
            generated: NOTICE.to_string(),
            cell: "einvn_4".to_string(),
            arc: "A_Z_combinational_negative_unate".to_string(),
            edge: "fall".to_string(),
            quantity: "delay".to_string(),
        }
    }

    /// Normalised ln slew of a point drawn by `draw`
    fn slew_share(slew: f64) -> f64 {
        (slew / 0.01).ln() / 150.0_f64.ln()
    }

    /// Observations over the sampled ranges, slew and load uniform in log
    fn draw(count: usize, seed: u64, value: impl Fn(&Condition) -> f64) -> Vec<Observation> {
        let mut rng = Rng::new(seed);
        let log_uniform = |rng: &mut Rng, low: f64, high: f64| (low.ln() + (high / low).ln() * rng.uniform()).exp();
        (0..count)
            .map(|index| {
                // pin two corners so that every sample spans the same range
                let point = match index {
                    0 => Condition { supply: 1.6, temperature: -25.0, slew: 0.01, load: 0.0005 },
                    1 => Condition { supply: 1.95, temperature: 100.0, slew: 1.5, load: 0.25 },
                    _ => Condition {
                        supply: 1.6 + 0.35 * rng.uniform(),
                        temperature: -25.0 + 125.0 * rng.uniform(),
                        slew: log_uniform(&mut rng, 0.01, 1.5),
                        load: log_uniform(&mut rng, 0.0005, 0.25),
                    },
                };
                Observation { point, value: value(&point) }
            })
            .collect()
    }

    /// A plane in ln slew below the middle of its range, which bends upward above it with the
    /// slope continuous
    fn two_piece(point: &Condition) -> f64 {
        let s = slew_share(point.slew);
        let base = 0.10 + 0.02 * (point.supply - 1.6) + 0.0002 * point.temperature + 0.01 * (point.load / 0.0005).ln();
        base + 0.05 * s + if s > 0.5 { CURVE * (s - 0.5).powi(2) } else { 0.0 }
    }

    const CURVE: f64 = 1.2;

    fn mixed(degree: u32, load_degree: u32, slew_degree: u32) -> Candidate {
        Candidate {
            basis: Basis::Mixed { degree, load_degree, slew_degree, condition_caps: [4, 5], load_cap: None },
            transform: Transform::Weighted,
        }
    }

    /// Each split of a tree with the box of the node it cuts
    fn splits(
        node: &Node,
        low: [f64; FEATURES],
        high: [f64; FEATURES],
        found: &mut Vec<(usize, f64, [f64; 4], [f64; 4])>,
    ) {
        if let Node::Split { feature, threshold, below, above } = node {
            found.push((*feature, *threshold, low, high));
            let (mut below_high, mut above_low) = (high, low);
            below_high[*feature] = *threshold;
            above_low[*feature] = *threshold;
            splits(below, low, below_high, found);
            splits(above, above_low, high, found);
        }
    }

    fn first_leaf(node: &mut Node) -> &mut Node {
        match node {
            Node::Split { below, .. } => first_leaf(below),
            leaf => leaf,
        }
    }


    /// Largest difference of the predictions just either side of each split and each band edge
    fn largest_step(model: &Model) -> f64 {
        let tree = model.tree.as_ref().unwrap();
        let mut found = Vec::new();
        splits(&tree.root, [0.0; FEATURES], [1.0; FEATURES], &mut found);
        assert_eq!(found.len(), tree.leaves() - 1);
        let mut rng = Rng::new(8);
        let mut largest: f64 = 0.0;
        for (feature, threshold, low, high) in found {
            for _ in 0..40 {
                let mut x = [0.0; FEATURES];
                for f in 0..FEATURES {
                    x[f] = low[f] + (high[f] - low[f]) * rng.uniform();
                }
                for place in [threshold - tree.band, threshold, threshold + tree.band] {
                    if !(0.0..=1.0).contains(&place) {
                        continue;
                    }
                    let (mut left, mut right) = (x, x);
                    left[feature] = (place - 1e-9).max(0.0);
                    right[feature] = (place + 1e-9).min(1.0);
                    let before = model.predict(&point_at(&model.bounds, left)).unwrap();
                    let after = model.predict(&point_at(&model.bounds, right)).unwrap();
                    largest = largest.max((after - before).abs() / before.abs().max(1e-3));
                }
            }
        }
        largest
    }

    #[test]
    fn the_leaf_of_greater_gain_is_cut_first_in_either_order() {
        println!("model tree: after the first cut, the side with the larger step is cut next");
        for (left_step, right_step, expected) in [(1.0, 3.0, 0.75), (3.0, 1.0, 0.25)] {
            let features: Vec<[f64; FEATURES]> = (0..40).map(|row| [row as f64 / 39.0, 0.5, 0.5, 0.5]).collect();
            let targets: Vec<f64> = features
                .iter()
                .map(|x| {
                    let t = x[0];
                    if t < 0.5 {
                        if t < 0.25 {
                            0.0
                        } else {
                            left_step
                        }
                    } else if t < 0.75 {
                        10.0
                    } else {
                        10.0 + right_step
                    }
                })
                .collect();
            let search = Search::new(&features, &targets, 2).unwrap();
            let rows: Vec<usize> = (0..40).collect();
            let shapes = grow(&search, &rows, 3).unwrap();
            assert_eq!(shapes.iter().map(|shape| shape.regions.len()).collect::<Vec<_>>(), vec![1, 2, 3]);
            let third = &shapes[2].regions[2];
            println!(
                "model tree: steps {left_step} and {right_step}: third leaf from {:.3} to {:.3}",
                third.low[0], third.high[0]
            );
            assert!((third.low[0] - expected).abs() < 0.02, "third leaf starts at {}", third.low[0]);
        }
    }

    #[test]
    fn the_least_score_wins_in_either_order() {
        println!("model tree: the least score wins, then the fewer leaves, then the first listed");
        let choose = crate::fit::choose_least;
        assert_eq!(choose(&[Some((0.9, 2)), Some((0.7, 4))]), Some(1));
        assert_eq!(choose(&[Some((0.7, 4)), Some((0.9, 2))]), Some(0));
        assert_eq!(choose(&[Some((0.7, 4)), Some((0.7, 2))]), Some(1));
        assert_eq!(choose(&[Some((0.7, 2)), Some((0.7, 2))]), Some(0));
        assert_eq!(choose(&[None, Some((1.5, 3))]), Some(1));
        assert_eq!(choose(&[None, None]), None);
    }

    #[test]
    fn a_two_piece_surface_is_followed() {
        println!("model tree: a plane that bends above the middle slew, against one MLR of the same basis");
        let data = draw(800, 5, two_piece);
        let selection = draw(48, 6, two_piece);
        let candidate = mixed(3, 1, 1);
        let (single, _) =
            crate::fit::fit_selecting(&identity(), &data, &selection, &[candidate.clone()], &options()).unwrap();
        let (model, trials) =
            fit_tree(&identity(), &data, &selection, &[candidate], &Cuts::Target, &options()).unwrap();
        for trial in &trials {
            println!(
                "model tree: {} leaves: score {:?} {:?}",
                trial.leaves,
                trial.score(),
                trial.result.as_ref().err()
            );
        }
        let worst = |model: &Model| {
            model.out_of_fold.worst_ratio.max(model.test.worst_ratio).max(model.selection.as_ref().unwrap().worst_ratio)
        };
        println!(
            "model tree: MLR worst {:.3} test RMSE {:.2e}, tree of {} leaves worst {:.3} test RMSE {:.2e}",
            worst(&single),
            single.test.rmse,
            model.tree.as_ref().unwrap().leaves(),
            worst(&model),
            model.test.rmse
        );

        // The root cuts the slew, though not at the knee: the search cuts where the target's
        // spread falls most, which is in the bend.
        let Node::Split { feature, threshold, .. } = &model.tree.as_ref().unwrap().root else { panic!("no split") };
        println!("model tree: root cut on feature {feature} at {threshold:.3}");
        assert_eq!(*feature, 2);
        assert!(*threshold > 0.5);
        assert!(worst(&model) < 0.5 * worst(&single));
        assert!(worst(&model) <= 1.0);
        assert_eq!(model.kind, TREE_KIND);
    }

    /// Normalised ln load of a point drawn by `draw`
    fn load_share(load: f64) -> f64 {
        (load / 0.0005).ln() / 500.0_f64.ln()
    }

    /// A surface the MLR follows, steepest in slew, with a ripple in slew that it cannot follow
    /// on the side of `edge` in load given by `above`
    fn rippled(point: &Condition, edge: f64, above: bool) -> f64 {
        let s = slew_share(point.slew);
        let smooth = 0.10 + 0.02 * (point.supply - 1.6) + 0.0002 * point.temperature + 0.3 * s;
        let inside = (load_share(point.load) > edge) == above;
        smooth
            + 0.01 * load_share(point.load)
            + if inside { 0.02 * (12.0 * std::f64::consts::PI * s).sin() } else { 0.0 }
    }

    #[test]
    fn the_residual_cut_follows_the_region_where_the_mlr_misses() {
        println!("model tree: the residual search cuts the load where a planted ripple starts, in either order");
        for (edge, above) in [(0.3, false), (0.7, true), (0.3, true)] {
            let data = draw(800, 11, |point| rippled(point, edge, above));
            let prepared = Prepared::new(&data, &options()).unwrap();
            let residuals = residuals(&mixed(3, 1, 1), &prepared, &options()).unwrap();
            let rows: Vec<usize> = (0..prepared.rows.values.len()).collect();

            // cut on the residual and on the target
            let search = Search::new(&prepared.rows.features, &residuals.every, 20).unwrap();
            let cut = search.best(&rows, &[0, 1, 2, 3]).unwrap().unwrap();
            let target = responses(&mixed(3, 1, 1), &prepared, None).unwrap();
            let plain = Search::new(&prepared.rows.features, &target.every, 20).unwrap();
            let plain = plain.best(&rows, &[0, 1, 2, 3]).unwrap().unwrap();
            println!(
                "model tree: ripple {} {edge}: residual cut on feature {} at {:.3}, target cut on feature {} at {:.3}",
                if above { "above" } else { "below" },
                cut.feature,
                cut.threshold,
                plain.feature,
                plain.threshold
            );
            assert_eq!(cut.feature, 3);
            assert!((cut.threshold - edge).abs() < 0.03, "cut at {}", cut.threshold);
            assert_eq!(plain.feature, 2);

            // The side that holds the ripple misses more.
            let mean = |side: &[usize]| side.iter().map(|&row| residuals.every[row]).sum::<f64>() / side.len() as f64;
            let (rippled_side, calm_side) = if above { (&cut.right, &cut.left) } else { (&cut.left, &cut.right) };
            assert!(mean(rippled_side) > 3.0 * mean(calm_side));
        }
    }

    #[test]
    fn a_held_out_row_never_moves_its_fold_residuals() {
        println!("model tree: changing a row held out of fold 0 leaves fold 0's residuals and moves fold 1's");
        let data = draw(400, 12, |point| rippled(point, 0.5, true));
        let before = Prepared::new(&data, &options()).unwrap();
        let row = (0..before.fold_of.len()).find(|&row| before.fold_of[row] == 0).unwrap();
        let fitting: Vec<usize> = before.sets.training.iter().chain(&before.sets.validation).copied().collect();
        let mut changed = data.clone();
        changed[fitting[row]].value += 0.05;
        let after = Prepared::new(&changed, &options()).unwrap();
        let (one, other) = (
            residuals(&mixed(3, 1, 1), &before, &options()).unwrap(),
            residuals(&mixed(3, 1, 1), &after, &options()).unwrap(),
        );
        for kept in (0..before.fold_of.len()).filter(|&kept| before.fold_of[kept] != 0) {
            assert_eq!(one.folds[0][kept], other.folds[0][kept]);
        }
        assert!(one.folds[1].iter().zip(&other.folds[1]).any(|(one, other)| one != other));
        assert_ne!(one.every[row], other.every[row]);
    }

    #[test]
    fn garbled_input_to_the_residual_cuts_is_refused() {
        println!("model tree: an MLR too large, a log MLR of a negative value and a NaN value are refused");
        let data = draw(400, 13, |point| rippled(point, 0.5, true));
        let cuts = |candidate: Candidate| Cuts::Residual(candidate);

        // 2 x 140 terms is more than the 270 rows of the smallest fold's training part
        let error =
            fit_tree(&identity(), &data, &[], &[mixed(3, 1, 1)], &cuts(mixed(4, 3, 3)), &options()).unwrap_err();
        println!("model tree: {error:#}");
        assert!(format!("{error:#}").contains("more than half"));

        // a value the MLR's transform cannot take
        let mut negative = data.clone();
        negative[5].value = -0.01;
        let log = Candidate { transform: Transform::Log, ..mixed(3, 1, 1) };
        let error = fit_tree(&identity(), &negative, &[], &[mixed(3, 1, 1)], &cuts(log), &options()).unwrap_err();
        println!("model tree: {error:#}");
        assert!(format!("{error:#}").contains("not positive"));

        // a value that is not a number
        let mut garbled = data.clone();
        garbled[7].value = f64::NAN;
        let error =
            fit_tree(&identity(), &garbled, &[], &[mixed(3, 1, 1)], &cuts(mixed(3, 1, 1)), &options()).unwrap_err();
        assert!(format!("{error:#}").contains("not finite"));

        // the same data is fitted when it is whole
        let (model, _) =
            fit_tree(&identity(), &data, &[], &[mixed(3, 1, 1)], &cuts(mixed(3, 1, 1)), &options()).unwrap();
        assert_eq!(model.kind, TREE_KIND);
    }

    #[test]
    fn the_blended_model_is_continuous_at_every_split() {
        println!("model tree: predictions 1e-9 either side of each split and band edge agree");
        // leaves that differ
        let leaf = |values: [f64; 5]| Node::Leaf { terms: vec![0, 1, 2, 3, 4], coefficients: values.to_vec() };
        let tree = Tree {
            band: BAND,
            root: Node::Split {
                feature: 2,
                threshold: 0.4,
                below: Box::new(leaf([0.10, 0.01, 0.00, 0.05, 0.02])),
                above: Box::new(Node::Split {
                    feature: 3,
                    threshold: 0.6,
                    below: Box::new(leaf([0.30, -0.02, 0.01, 0.20, 0.04])),
                    above: Box::new(leaf([0.05, 0.03, 0.02, -0.01, 0.30])),
                }),
            },
        };
        let data = draw(800, 7, two_piece);
        let (mut model, _) = fit(&identity(), &data, &[mixed(3, 1, 1)], &options()).unwrap();
        model.kind = TREE_KIND.to_string();
        model.basis = Basis::Polynomial { degree: 1 };
        model.coefficients = Vec::new();
        model.values = Range { min: 0.0, max: 1.0 };
        assert_eq!(tree.first_cut(), Some((2, 0.4)));
        model.tree = Some(tree);
        let step = largest_step(&model);
        println!("model tree: largest relative step {step:.2e}");
        assert!(step < 1e-7);

        // the two sides differ away from the band
        let bounds = model.bounds;
        let below = model.predict(&point_at(&bounds, [0.5, 0.5, 0.2, 0.5])).unwrap();
        let above = model.predict(&point_at(&bounds, [0.5, 0.5, 0.6, 0.5])).unwrap();
        assert!((below - above).abs() > 0.05);

        // a fitted tree is continuous too
        let data = draw(800, 5, two_piece);
        let (fitted, _) = fit_tree(&identity(), &data, &[], &[mixed(3, 1, 1)], &Cuts::Target, &options()).unwrap();
        let step = largest_step(&fitted);
        println!(
            "model tree: fitted tree of {} leaves, largest relative step {step:.2e}",
            fitted.tree.as_ref().unwrap().leaves()
        );
        assert!(step < 1e-6);
    }

    #[test]
    fn a_leaf_keeps_only_terms_it_can_hold() {
        println!("model tree: a basis too large for two leaves is refused, a knot outside a leaf is dropped");
        let data = draw(400, 9, two_piece);

        // 2 x 140 terms is more than half the 270 rows of the smallest fold's training part
        let error = fit_tree(&identity(), &data, &[], &[mixed(4, 3, 3)], &Cuts::Target, &options()).unwrap_err();
        println!("model tree: {error:#}");
        assert!(format!("{error:#}").contains("cannot grow 2 leaves"));

        // place the knot of 0.03 ns against boxes of slew
        let basis = Basis::MixedKnot {
            degree: 3,
            load_degree: 1,
            slew_degree: 1,
            knot: 0.03,
            knot_degree: 1,
            condition_caps: [4, 5],
        };
        let (model, _) = fit(&identity(), &data, &[mixed(3, 1, 1)], &options()).unwrap();
        let layout = basis.layout(&model.bounds).unwrap();
        let knot = (0.03f64.ln() - model.bounds.ln_slew.min) / (model.bounds.ln_slew.max - model.bounds.ln_slew.min);
        let kept = |low: f64, high: f64| layout.kept(&[0.0, 0.0, low, 0.0], &[1.0, 1.0, high, 1.0]).len();
        let all = basis.terms();
        println!("model tree: knot at {knot:.4} of the slew range, {all} terms, 5 beyond the knot");
        assert_eq!(kept(0.0, 1.0), all);
        assert_eq!(kept(knot - 1e-6, knot + 1e-6), all);
        assert_eq!(kept(0.0, knot - 1e-6), all - 5);
        assert_eq!(kept(knot + 1e-6, 1.0), all - 5);
        assert_eq!(kept(0.0, knot), all - 5);
    }

    #[test]
    fn a_model_tree_file_round_trips_and_garbled_ones_are_refused() {
        let data = draw(800, 5, two_piece);
        let (model, _) = fit_tree(&identity(), &data, &[], &[mixed(3, 1, 1)], &Cuts::Target, &options()).unwrap();
        let folder = std::env::temp_dir().join(format!("guts-tree-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();

        // write and read it back
        let path = folder.join("tree.json");
        model.write(&path).unwrap();
        let back = Model::read(&path).unwrap();
        assert_eq!(
            (&back.kind, back.tree.as_ref().unwrap().leaves()),
            (&model.kind, model.tree.as_ref().unwrap().leaves())
        );
        let mut rng = Rng::new(4);
        for _ in 0..20 {
            let point = point_at(&model.bounds, [rng.uniform(), rng.uniform(), rng.uniform(), rng.uniform()]);
            let (before, after) = (model.predict(&point).unwrap(), back.predict(&point).unwrap());
            assert!((before - after).abs() < 1e-12 * before.abs());
        }
        println!("model tree: 20 predictions agree after the round trip");

        // spoil it in each way
        let text = model.to_json().unwrap();
        let spoiled = |change: &dyn Fn(&mut Model)| {
            let mut copy = model.clone();
            change(&mut copy);
            copy.to_json().unwrap()
        };
        let cases = [
            ("no tree", spoiled(&|model| model.tree = None), "model tree without a tree"),
            ("mlr with a tree", spoiled(&|model| model.kind = crate::fit::KIND.to_string()), "holds a tree"),
            ("outside", spoiled(&|model| model.coefficients = vec![0.1]), "coefficients outside its leaves"),
            ("band", spoiled(&|model| model.tree.as_mut().unwrap().band = 0.0), "band 0"),
            (
                "threshold",
                spoiled(&|model| {
                    if let Node::Split { threshold, .. } = &mut model.tree.as_mut().unwrap().root {
                        *threshold = 1.0;
                    }
                }),
                "threshold 1",
            ),
            (
                "feature",
                spoiled(&|model| {
                    if let Node::Split { feature, .. } = &mut model.tree.as_mut().unwrap().root {
                        *feature = 4;
                    }
                }),
                "feature 4",
            ),
            (
                "term",
                spoiled(&|model| {
                    if let Node::Leaf { terms, .. } = first_leaf(&mut model.tree.as_mut().unwrap().root) {
                        *terms.last_mut().unwrap() = 10_000;
                    }
                }),
                "beyond the",
            ),
            (
                "count",
                spoiled(&|model| {
                    if let Node::Leaf { coefficients, .. } = first_leaf(&mut model.tree.as_mut().unwrap().root) {
                        coefficients.pop();
                    }
                }),
                "coefficients",
            ),
            ("garbled", text.replace("\"node\": \"leaf\"", "\"node\": \"leave\""), "not a valid model_tree model"),
            ("truncated", text[..text.len() / 2].to_string(), "does not parse as JSON"),
        ];
        for (name, body, expected) in cases {
            let path = folder.join(format!("{}.json", name.replace(' ', "_")));
            std::fs::write(&path, body).unwrap();
            let error = format!("{:#}", Model::read(&path).unwrap_err());
            println!("model tree: {name}: {error}");
            assert!(error.contains(expected), "{name}: {error}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
