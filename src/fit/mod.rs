// Fit stage

pub mod arc;
mod basis;
pub mod candidates;
mod figures;
pub mod forms;
mod model;
pub mod split;
#[cfg(test)]
mod tests;
pub mod tree;

use std::fmt;

use anyhow::{bail, ensure, Context, Result};
use nalgebra::{DMatrix, DVector};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

use crate::bound::Bound;
use crate::condition::Condition;
use crate::rng::Rng;
use basis::Layout;

pub use basis::{Basis, Transform};
pub use figures::{Figures, HISTOGRAM_EDGES};
pub use model::{round, Beyond, Bounds, Model, Range, KIND, RANGE_TOLERANCE, TREE_KIND};
pub use tree::{fit_tree, tree_candidates, Tree, TreeTrial, BAND, LEAVES};

pub const FOLDS: usize = 10;

/// Fewest observations a fit takes, so that every fold holds two rows
pub const MIN_OBSERVATIONS: usize = 4 * FOLDS;

/// Smallest ratio of least to greatest singular value of a design that is
/// still solved. Exact dependencies between terms, such as the fifth power of
/// a supply sampled at five values, come out below 1e-15, while a degree 4
/// polynomial on the same sample is near 1e-4.
pub const RANK_TOLERANCE: f64 = 1e-10;

/// Measured value (ns) at a point
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Observation {
    pub point: Condition,
    pub value: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Candidate {
    pub basis: Basis,
    pub transform: Transform,
}

/// Seeds and the error bound that judges the candidates
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Options {
    pub split_seed: u64,
    pub fold_seed: u64,
    /// In ns
    pub bound: Bound,
    /// Use case 1 bound in ns, against which the out-of-fold figures are also judged
    pub use_bound: Option<Bound>,
}

/// Text fields of the model file, given by the caller
#[derive(Debug, Clone, PartialEq)]
pub struct Identity {
    /// One line saying that the file is generated
    pub generated: String,
    pub cell: String,
    pub arc: String,
    pub edge: String,
    pub quantity: String,
}

/// Cross-validation result of one candidate, or the reason it was refused,
/// and its figures on the selection points when the caller gives them
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Trial {
    pub candidate: Candidate,
    pub terms: usize,
    pub result: Result<Figures, String>,
    pub selection: Option<Figures>,
}

impl Trial {
    /// Worst ratio that ranks the candidate, out-of-fold or on the selection points where they
    /// are worse
    pub fn score(&self) -> Option<f64> {
        let out_of_fold = self.result.as_ref().ok()?.worst_ratio;
        Some(self.selection.as_ref().map_or(out_of_fold, |figures| out_of_fold.max(figures.worst_ratio)))
    }
}

/// Row indices of each set, each in rising order
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Split {
    pub training: Vec<usize>,
    pub validation: Vec<usize>,
    pub test: Vec<usize>,
}

/// The trial with the least score, then the fewest terms, then the first listed
pub fn choose(trials: &[Trial]) -> Option<&Trial> {
    trials
        .iter()
        .filter_map(|trial| Some((trial, trial.score()?)))
        .min_by(|left, right| left.1.total_cmp(&right.1).then(left.0.terms.cmp(&right.0.terms)))
        .map(|(trial, _)| trial)
}

/// Index of the least score, then the least count, then the first listed; None where every
/// score is missing
fn choose_least(scores: &[Option<(f64, usize)>]) -> Option<usize> {
    scores
        .iter()
        .enumerate()
        .filter_map(|(index, score)| Some((index, (*score)?)))
        .min_by(|left, right| left.1 .0.total_cmp(&right.1 .0).then(left.1 .1.cmp(&right.1 .1)))
        .map(|(index, _)| index)
}

/// Pool of `threads` threads for the candidates of a fit, so that the fit keeps to the worker
/// count of `--jobs`. Zero is refused, because rayon takes it as every core.
pub fn pool(threads: usize) -> Result<rayon::ThreadPool> {
    ensure!(threads > 0, "the fit needs at least one thread");
    rayon::ThreadPoolBuilder::new()
        .num_threads(threads)
        .thread_name(|index| format!("guts-fit-{index}"))
        .build()
        .with_context(|| format!("starting {threads} fit threads"))
}

/// Split `rows` rows 50/25/25 by shuffled index. The validation and test sets
/// get a quarter each, rounded down, and the training set gets the remainder.
pub fn split(rows: usize, seed: u64) -> Split {
    // shuffle the row indices
    let mut order: Vec<usize> = (0..rows).collect();
    Rng::new(seed).shuffle(&mut order);

    // deal out the quarters
    let quarter = rows / 4;
    let sorted = |slice: &[usize]| {
        let mut set = slice.to_vec();
        set.sort_unstable();
        set
    };
    Split {
        test: sorted(&order[..quarter]),
        validation: sorted(&order[quarter..2 * quarter]),
        training: sorted(&order[2 * quarter..]),
    }
}

/// Fit every candidate by 10-fold cross-validation over the training and
/// validation sets, refit the one with the least worst ratio on both, and
/// judge it on the test set.
pub fn fit(
    identity: &Identity,
    observations: &[Observation],
    candidates: &[Candidate],
    options: &Options,
) -> Result<(Model, Vec<Trial>)> {
    fit_selecting(identity, observations, &[], candidates, options)
}

/// As `fit`, and each candidate refitted on the training and validation
/// sets is also judged on the selection points, the worse of its two ratios
/// ranking it. The selection points never enter a fit.
pub fn fit_selecting(
    identity: &Identity,
    observations: &[Observation],
    selection: &[Observation],
    candidates: &[Candidate],
    options: &Options,
) -> Result<(Model, Vec<Trial>)> {
    check_inputs(identity, observations, candidates, options)?;
    let prepared = Prepared::new(observations, options)?;
    let Prepared { bounds, rows, fold_of, smallest_training, .. } = &prepared;

    // cross-validate every candidate
    let trials: Vec<Trial> = candidates
        .par_iter()
        .map(|candidate| {
            let result = cross_validate(candidate, bounds, rows, fold_of, *smallest_training, options)
                .map_err(|error| format!("{error:#}"));
            let judged = match &result {
                Ok(_) if !selection.is_empty() => judge_selection(candidate, bounds, rows, selection, options),
                _ => Ok(None),
            };
            match judged {
                Ok(figures) => {
                    Trial { candidate: candidate.clone(), terms: candidate.basis.terms(), result, selection: figures }
                }
                Err(error) => Trial {
                    candidate: candidate.clone(),
                    terms: candidate.basis.terms(),
                    result: Err(format!("selection points: {error:#}")),
                    selection: None,
                },
            }
        })
        .collect();

    // choose the best candidate
    let Some(chosen) = choose(&trials).and_then(|trial| Some((trial, trial.result.as_ref().ok()?))) else {
        let reasons: Vec<String> = trials
            .iter()
            .map(|trial| format!("{}: {}", trial.candidate, trial.result.as_ref().err().map_or("", |reason| reason)))
            .collect();
        bail!("every candidate was refused: {}", reasons.join("; "));
    };
    let candidate = chosen.0.candidate.clone();
    let out_of_fold = chosen.1.clone();
    let selection_figures = chosen.0.selection.clone();

    // refit on training and validation
    let layout = candidate.basis.layout(bounds)?;
    let (design, targets) = weighted(&layout, &candidate, rows, options)?;
    let coefficients = solve(&design, &targets).with_context(|| format!("refit of {candidate}"))?;

    // judge on the test set
    let test = prepared.judge_test(options, |x, point| {
        candidate.transform.inverse(layout.evaluate(x, coefficients.as_slice()), point)
    })?;

    // assemble the model
    let fitted = Fitted { kind: KIND, candidate, coefficients: coefficients.as_slice().to_vec(), tree: None };
    Ok((prepared.model(identity, options, fitted, out_of_fold, test, selection_figures), trials))
}

/// What a fit adds to the shared fields of a model
struct Fitted {
    kind: &'static str,
    candidate: Candidate,
    coefficients: Vec<f64>,
    tree: Option<Tree>,
}

/// Bounds, sets and folds of a target, the same for every kind of model fitted to it
struct Prepared {
    bounds: Bounds,
    values: Range,
    points: Vec<Condition>,
    features: Vec<[f64; 4]>,
    observations: Vec<f64>,
    sets: Split,
    fold_of: Vec<usize>,
    smallest_training: usize,
    rows: Rows,
}

impl Prepared {
    fn new(observations: &[Observation], options: &Options) -> Result<Prepared> {
        // Take the bounds from every observation, test set included, so that each
        // test point lies inside the fitted range and can be judged. The scaling
        // comes before the split as in "Fast and Low-Error Prediction of Logic
        // Gate Cell Characterization", section II.
        let points: Vec<Condition> = observations.iter().map(|observation| observation.point).collect();
        let bounds = Bounds::from_points(&points)?;
        let values = Range::spanning(observations.iter().map(|observation| observation.value))?;
        let features = points.iter().map(|point| bounds.normalise(point)).collect::<Result<Vec<_>>>()?;

        // split the rows into folds
        let sets = split(observations.len(), options.split_seed);
        let fitting: Vec<usize> = sets.training.iter().chain(&sets.validation).copied().collect();
        let fold_of = assign_folds(fitting.len(), options.fold_seed);
        let smallest_training = fitting.len() - fitting.len().div_ceil(FOLDS);
        let rows = Rows {
            points: fitting.iter().map(|&row| points[row]).collect(),
            features: fitting.iter().map(|&row| features[row]).collect(),
            values: fitting.iter().map(|&row| observations[row].value).collect(),
        };
        Ok(Prepared {
            bounds,
            values,
            points,
            features,
            observations: observations.iter().map(|observation| observation.value).collect(),
            sets,
            fold_of,
            smallest_training,
            rows,
        })
    }

    /// Figures on the test set of a model that predicts from normalised features and the point
    fn judge_test(&self, options: &Options, predict: impl Fn(&[f64; 4], &Condition) -> f64) -> Result<Figures> {
        let points: Vec<Condition> = self.sets.test.iter().map(|&row| self.points[row]).collect();
        let values: Vec<f64> = self.sets.test.iter().map(|&row| self.observations[row]).collect();
        let predictions: Vec<f64> =
            self.sets.test.iter().map(|&row| predict(&self.features[row], &self.points[row])).collect();
        judged(&points, &values, &predictions, options).context("test set figures")
    }

    fn model(
        &self,
        identity: &Identity,
        options: &Options,
        fitted: Fitted,
        out_of_fold: Figures,
        test: Figures,
        selection: Option<Figures>,
    ) -> Model {
        Model {
            generated: identity.generated.clone(),
            cell: identity.cell.clone(),
            arc: identity.arc.clone(),
            edge: identity.edge.clone(),
            quantity: identity.quantity.clone(),
            kind: fitted.kind.to_string(),
            basis: fitted.candidate.basis,
            transform: fitted.candidate.transform,
            bounds: self.bounds,
            values: self.values,
            coefficients: fitted.coefficients,
            tree: fitted.tree,
            split_seed: options.split_seed,
            fold_seed: options.fold_seed,
            folds: FOLDS,
            training_rows: self.sets.training.len(),
            validation_rows: self.sets.validation.len(),
            test_rows: self.sets.test.len(),
            bound_relative: options.bound.relative,
            bound_absolute: options.bound.absolute,
            out_of_fold,
            test,
            selection,
        }
    }
}

/// Figures against the write bound, with the use bound where the options give it
fn judged(points: &[Condition], values: &[f64], predictions: &[f64], options: &Options) -> Result<Figures> {
    let figures = Figures::new(points, values, predictions, options.bound)?;
    Ok(match options.use_bound {
        Some(bound) => figures.with_use_bound(values, predictions, bound),
        None => figures,
    })
}

impl fmt::Display for Candidate {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{} on {}", self.basis, self.transform)
    }
}

/// Training and validation rows together
struct Rows {
    points: Vec<Condition>,
    features: Vec<[f64; 4]>,
    values: Vec<f64>,
}

fn check_inputs(
    identity: &Identity,
    observations: &[Observation],
    candidates: &[Candidate],
    options: &Options,
) -> Result<()> {
    // check the notice
    if identity.generated.trim().is_empty() || identity.generated.contains('\n') {
        bail!("the generated notice must be one line of text, got {:?}", identity.generated);
    }

    // check candidates and rows
    if candidates.is_empty() {
        bail!("no candidate to fit");
    }
    if observations.len() < MIN_OBSERVATIONS {
        bail!("a fit needs at least {MIN_OBSERVATIONS} observations for {FOLDS} folds, got {}", observations.len());
    }

    // check the values and bound
    if let Some(observation) = observations.iter().find(|observation| !observation.value.is_finite()) {
        bail!("value at {} is not finite", observation.point);
    }
    if !(options.bound.check().is_ok() && options.bound.absolute > 0.0) {
        bail!("error bound needs relative >= 0 and absolute > 0, got {:?}", options.bound);
    }
    Ok(())
}

/// Fold of each of `rows` rows, dealt in turn from a shuffled order
fn assign_folds(rows: usize, seed: u64) -> Vec<usize> {
    let mut order: Vec<usize> = (0..rows).collect();
    Rng::new(seed).shuffle(&mut order);
    let mut fold_of = vec![0; rows];
    for (position, &row) in order.iter().enumerate() {
        fold_of[row] = position % FOLDS;
    }
    fold_of
}

/// Out-of-fold figures of one candidate
fn cross_validate(
    candidate: &Candidate,
    bounds: &Bounds,
    rows: &Rows,
    fold_of: &[usize],
    smallest_training: usize,
    options: &Options,
) -> Result<Figures> {
    // refuse too many terms
    let terms = candidate.basis.terms();
    if 2 * terms > smallest_training {
        bail!("{terms} terms are more than half of the {smallest_training} rows in the smallest fold training part");
    }

    // build the weighted design
    let layout = candidate.basis.layout(bounds)?;
    let (design, targets) = weighted(&layout, candidate, rows, options)?;

    // fit each fold on the others
    let mut predictions = vec![0.0; rows.values.len()];
    for fold in 0..FOLDS {
        let kept: Vec<usize> = (0..fold_of.len()).filter(|&row| fold_of[row] != fold).collect();
        let coefficients =
            solve(&design.select_rows(&kept), &targets.select_rows(&kept)).with_context(|| format!("fold {fold}"))?;
        for row in (0..fold_of.len()).filter(|&row| fold_of[row] == fold) {
            let target = layout.evaluate(&rows.features[row], coefficients.as_slice());
            predictions[row] = candidate.transform.inverse(target, &rows.points[row]);
        }
    }

    judged(&rows.points, &rows.values, &predictions, options)
}

/// Figures on the selection points of a candidate fitted on every fitting row
fn judge_selection(
    candidate: &Candidate,
    bounds: &Bounds,
    rows: &Rows,
    selection: &[Observation],
    options: &Options,
) -> Result<Option<Figures>> {
    // fit on every fitting row
    let layout = candidate.basis.layout(bounds)?;
    let (design, targets) = weighted(&layout, candidate, rows, options)?;
    let coefficients = solve(&design, &targets)?;

    // predict the selection points
    let mut predictions = Vec::with_capacity(selection.len());
    for observation in selection {
        let x = bounds.normalise(&observation.point)?;
        predictions.push(candidate.transform.inverse(layout.evaluate(&x, coefficients.as_slice()), &observation.point));
    }
    let points: Vec<Condition> = selection.iter().map(|observation| observation.point).collect();
    let values: Vec<f64> = selection.iter().map(|observation| observation.value).collect();
    Ok(Some(judged(&points, &values, &predictions, options)?))
}

/// Design and targets with each row scaled by its weight
fn weighted(
    layout: &Layout,
    candidate: &Candidate,
    rows: &Rows,
    options: &Options,
) -> Result<(DMatrix<f64>, DVector<f64>)> {
    let mut design = design_matrix(layout, &rows.features);
    let mut targets = transform_values(&candidate.transform, rows)?;

    // weight each row
    for (index, value) in rows.values.iter().enumerate() {
        let weight = candidate.transform.weight(*value, &rows.points[index], options.bound);
        design.row_mut(index).scale_mut(weight);
        targets[index] *= weight;
    }
    Ok((design, targets))
}

fn transform_values(transform: &Transform, rows: &Rows) -> Result<DVector<f64>> {
    let targets = rows
        .values
        .iter()
        .zip(&rows.points)
        .map(|(value, point)| transform.forward(*value, point))
        .collect::<Result<Vec<f64>>>()?;
    Ok(DVector::from_vec(targets))
}

fn design_matrix(layout: &Layout, features: &[[f64; 4]]) -> DMatrix<f64> {
    let terms = layout.terms();
    let mut design = DMatrix::zeros(features.len(), terms);
    let mut row = vec![0.0; terms];
    for (index, x) in features.iter().enumerate() {
        layout.row(x, &mut row);
        for (column, term) in row.iter().enumerate() {
            design[(index, column)] = *term;
        }
    }
    design
}

/// Least squares by Householder QR. The singular values of R, which are
/// those of the design, decide the rank, and a rank-deficient design is
/// refused rather than regularised.
fn solve(design: &DMatrix<f64>, targets: &DVector<f64>) -> Result<DVector<f64>> {
    let terms = design.ncols();
    // refuse too few rows
    if design.nrows() < terms {
        bail!("{} rows cannot determine {terms} terms", design.nrows());
    }

    // refuse a rank-deficient design
    let qr = design.clone().qr();
    let upper = qr.r();
    let singular = upper.singular_values();
    let ratio = singular.min() / singular.max();
    if ratio.is_nan() || ratio <= RANK_TOLERANCE {
        bail!("design is rank deficient (least to greatest singular value {ratio:.1e}, limit {RANK_TOLERANCE:.0e})");
    }

    // solve R x = Q^T b
    let mut rotated = targets.clone();
    qr.q_tr_mul(&mut rotated);
    upper.solve_upper_triangular(&rotated.rows(0, terms).into_owned()).context("upper triangular solve failed")
}
