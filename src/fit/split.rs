// Split search of the trees

use anyhow::{bail, ensure, Result};

/// Inputs a row carries: supply, temperature, ln slew and ln load, normalised
pub const FEATURES: usize = 4;

/// Share of the sum of squared targets within which two errors are taken as equal. The
/// one-pass sums round at about this scale, so a closer tie would be decided by rounding.
const TIE: f64 = 1e-10;

/// One cut of a set of rows, the rows below the threshold going left
#[derive(Debug, Clone, PartialEq)]
pub struct Cut {
    pub feature: usize,
    pub threshold: f64,
    /// Sum of squared errors about each side's mean, both sides added
    pub error: f64,
    /// Sum of squared errors of the uncut set less `error`
    pub gain: f64,
    pub left: Vec<usize>,
    pub right: Vec<usize>,
}

/// Least-squares split search over a table of normalised features and targets. The rows of a
/// search may repeat, as a bootstrap draws them, and the features may be a subset, as a forest
/// draws them.
pub struct Search<'a> {
    features: &'a [[f64; FEATURES]],
    targets: &'a [f64],
    least_leaf: usize,
}

impl<'a> Search<'a> {
    pub fn new(features: &'a [[f64; FEATURES]], targets: &'a [f64], least_leaf: usize) -> Result<Search<'a>> {
        // check the table
        ensure!(
            features.len() == targets.len(),
            "a split search needs one target a row, got {} rows and {} targets",
            features.len(),
            targets.len()
        );
        ensure!(least_leaf > 0, "a split search needs a least leaf of one row or more");
        for (row, (x, target)) in features.iter().zip(targets).enumerate() {
            if !(x.iter().all(|value| value.is_finite()) && target.is_finite()) {
                bail!("row {row} of the split search is not finite: features {x:?}, target {target}");
            }
        }
        Ok(Search { features, targets, least_leaf })
    }

    pub fn least_leaf(&self) -> usize {
        self.least_leaf
    }

    /// Sum of squared errors of `rows` about their mean
    pub fn error(&self, rows: &[usize]) -> f64 {
        let values: Vec<f64> = rows.iter().map(|&row| self.targets[row]).collect();
        squared_error(&values)
    }

    /// Cut of `rows` on one of `allowed` features with the least error, each side holding at
    /// least the least leaf. Ties go to the lower feature, then the lower threshold. None where
    /// no threshold leaves both sides large enough, as when every feature value repeats.
    pub fn best(&self, rows: &[usize], allowed: &[usize]) -> Result<Option<Cut>> {
        // refuse sets too small to cut
        ensure!(
            rows.len() >= 2 * self.least_leaf,
            "{} rows cannot be cut into two leaves of {} rows or more",
            rows.len(),
            self.least_leaf
        );
        ensure!(!allowed.is_empty(), "a split search needs at least one feature");
        if let Some(row) = rows.iter().find(|&&row| row >= self.targets.len()) {
            bail!("row {row} lies beyond the {} rows of the split search", self.targets.len());
        }
        let mut features = allowed.to_vec();
        features.sort_unstable();
        features.dedup();
        if let Some(feature) = features.iter().find(|&&feature| feature >= FEATURES) {
            bail!("feature {feature} does not exist; there are {FEATURES}");
        }

        // scan each feature
        let whole = self.error(rows);
        let tie = TIE * rows.iter().map(|&row| self.targets[row].powi(2)).sum::<f64>();
        let mut best: Option<(usize, f64, f64)> = None;
        for &feature in &features {
            let Some((threshold, error)) = self.scan(rows, feature, tie) else { continue };
            if best.is_none_or(|(_, _, least)| error < least - tie) {
                best = Some((feature, threshold, error));
            }
        }

        // part the rows
        let Some((feature, threshold, error)) = best else { return Ok(None) };
        let (left, right): (Vec<usize>, Vec<usize>) =
            rows.iter().partition(|&&row| self.features[row][feature] < threshold);
        Ok(Some(Cut { feature, threshold, error, gain: (whole - error).max(0.0), left, right }))
    }

    /// Threshold and error of the best cut on one feature. The rows are sorted by feature, then
    /// by target, so the sums come out the same whatever order the rows are given in.
    fn scan(&self, rows: &[usize], feature: usize, tie: f64) -> Option<(f64, f64)> {
        // sort the rows
        let mut order: Vec<(f64, f64)> =
            rows.iter().map(|&row| (self.features[row][feature], self.targets[row])).collect();
        order.sort_by(|left, right| left.0.total_cmp(&right.0).then(left.1.total_cmp(&right.1)));

        // sum the right side
        let count = order.len();
        let (mut right_sum, mut right_squares) = (0.0, 0.0);
        for &(_, target) in &order {
            right_sum += target;
            right_squares += target * target;
        }

        // move rows left one at a time
        let (mut left_sum, mut left_squares) = (0.0, 0.0);
        let mut best: Option<(f64, f64)> = None;
        for position in 0..count - 1 {
            let (value, target) = order[position];
            left_sum += target;
            left_squares += target * target;
            right_sum -= target;
            right_squares -= target * target;
            let left_count = position + 1;
            let next = order[position + 1].0;
            if next <= value || left_count < self.least_leaf || count - left_count < self.least_leaf {
                continue;
            }
            let left_error = (left_squares - left_sum * left_sum / left_count as f64).max(0.0);
            let right_count = (count - left_count) as f64;
            let right_error = (right_squares - right_sum * right_sum / right_count).max(0.0);
            let error = left_error + right_error;
            if best.is_none_or(|(_, least)| error < least - tie) {
                best = Some((0.5 * (value + next), error));
            }
        }
        best
    }
}

/// Sum of squared errors of `values` about their mean, by two passes
fn squared_error(values: &[f64]) -> f64 {
    if values.is_empty() {
        return 0.0;
    }
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    values.iter().map(|value| (value - mean).powi(2)).sum()
}

#[cfg(test)]
mod tests {
    use super::*;

    const ALL: [usize; FEATURES] = [0, 1, 2, 3];

    /// Rows whose feature `step` steps the target at 0.5, the other features noise-free ramps
    fn stepped(step: usize, rows: usize) -> (Vec<[f64; FEATURES]>, Vec<f64>) {
        let mut features = Vec::new();
        let mut targets = Vec::new();
        for row in 0..rows {
            let t = row as f64 / (rows - 1) as f64;
            let mut x = [t, 1.0 - t, (3.0 * t) % 1.0, (7.0 * t) % 1.0];
            x[step] = if row % 2 == 0 { 0.25 * t } else { 0.5 + 0.5 * t };
            features.push(x);
            targets.push(if x[step] < 0.5 { 1.0 } else { 3.0 });
        }
        (features, targets)
    }

    #[test]
    fn the_known_best_split_is_found() {
        println!("split search: a step at 0.4 on feature 2 of a small table");
        let features = [
            [0.1, 0.9, 0.0, 0.5],
            [0.2, 0.8, 0.2, 0.4],
            [0.3, 0.7, 0.4, 0.3],
            [0.4, 0.6, 0.6, 0.2],
            [0.5, 0.5, 0.8, 0.1],
            [0.6, 0.4, 1.0, 0.0],
        ];
        let targets = [1.0, 1.1, 1.0, 5.0, 5.2, 5.0];
        let search = Search::new(&features, &targets, 2).unwrap();
        let cut = search.best(&[0, 1, 2, 3, 4, 5], &ALL).unwrap().unwrap();

        // Feature 0 comes first and cuts the same rows at 0.35, so the tie goes to it.
        assert_eq!(cut.feature, 0);
        assert!((cut.threshold - 0.35).abs() < 1e-12);
        assert_eq!(cut.left, vec![0, 1, 2]);
        assert_eq!(cut.right, vec![3, 4, 5]);
        let expected = (0.1f64.powi(2) * 2.0 / 3.0) + (0.2f64.powi(2) * 2.0 / 3.0);
        assert!((cut.error - expected).abs() < 1e-12, "error {} against {expected}", cut.error);

        // leave feature 0 out
        let cut = search.best(&[0, 1, 2, 3, 4, 5], &[2, 3]).unwrap().unwrap();
        assert_eq!(cut.feature, 2);
        assert!((cut.threshold - 0.5).abs() < 1e-12);
        let cut = search.best(&[0, 1, 2, 3, 4, 5], &[3]).unwrap().unwrap();
        assert!((cut.threshold - 0.25).abs() < 1e-12);
        assert_eq!(cut.left, vec![3, 4, 5]);
    }

    #[test]
    fn the_lesser_error_wins_in_either_feature_order() {
        println!("split search: the stepping feature wins whether it comes first or last");
        for step in [0, 3] {
            let (features, targets) = stepped(step, 40);
            let search = Search::new(&features, &targets, 3).unwrap();
            let rows: Vec<usize> = (0..40).collect();
            let cut = search.best(&rows, &ALL).unwrap().unwrap();
            assert_eq!(cut.feature, step);
            assert!(cut.error < 1e-12 && cut.threshold > 0.25 && cut.threshold < 0.5);
            assert!(cut.left.iter().all(|&row| targets[row] == 1.0));
            assert!(cut.right.iter().all(|&row| targets[row] == 3.0));
        }
    }

    #[test]
    fn ties_and_row_order_give_the_same_cut() {
        println!("split search: equal errors go to the lower feature and threshold; row order does not matter");
        // Features 1 and 2 hold the same column, so they tie.
        let features: Vec<[f64; FEATURES]> =
            (0..12).map(|row| [0.5, row as f64 / 11.0, row as f64 / 11.0, 0.5]).collect();
        let targets: Vec<f64> = (0..12).map(|row| if row < 6 { 0.0 } else { 1.0 }).collect();
        let search = Search::new(&features, &targets, 2).unwrap();
        let forward: Vec<usize> = (0..12).collect();
        let cut = search.best(&forward, &[2, 1]).unwrap().unwrap();
        assert_eq!(cut.feature, 1);

        // A flat target ties every threshold, and the lowest wins.
        let flat = vec![2.0; 12];
        let search_flat = Search::new(&features, &flat, 2).unwrap();
        let cut = search_flat.best(&forward, &[1]).unwrap().unwrap();
        assert!((cut.threshold - 1.5 / 11.0).abs() < 1e-12, "threshold {}", cut.threshold);

        // reverse the rows
        let (features, targets) = stepped(1, 30);
        let search = Search::new(&features, &targets, 4).unwrap();
        let forward: Vec<usize> = (0..30).collect();
        let backward: Vec<usize> = (0..30).rev().collect();
        let one = search.best(&forward, &ALL).unwrap().unwrap();
        let other = search.best(&backward, &ALL).unwrap().unwrap();
        assert_eq!((one.feature, one.threshold, one.error), (other.feature, other.threshold, other.error));
    }

    #[test]
    fn repeated_rows_count_as_often_as_drawn() {
        println!("split search: a bootstrap row drawn eight times weighs eight rows");
        let features = [[0.0, 0.0, 0.0, 0.0], [0.5, 0.0, 0.0, 0.0], [1.0, 0.0, 0.0, 0.0]];
        let targets = [0.0, 0.6, 1.0];
        let search = Search::new(&features, &targets, 1).unwrap();

        // once each: row 0 alone on the left
        let cut = search.best(&[0, 1, 2], &ALL).unwrap().unwrap();
        assert_eq!(cut.left, vec![0]);
        assert!((cut.threshold - 0.25).abs() < 1e-12);

        // draw row 1 eight times and row 2 three times
        let cut = search.best(&[0, 1, 1, 1, 1, 1, 1, 1, 1, 2, 2, 2], &ALL).unwrap().unwrap();
        assert!((cut.threshold - 0.75).abs() < 1e-12);
        assert_eq!(cut.right, vec![2, 2, 2]);
    }

    #[test]
    fn the_least_leaf_is_kept_just_at_and_past_the_limit() {
        println!("split search: a set of twice the least leaf is cut, one row less is refused");
        let (features, targets) = stepped(0, 10);
        let search = Search::new(&features, &targets, 5).unwrap();
        let rows: Vec<usize> = (0..10).collect();
        let cut = search.best(&rows, &ALL).unwrap().unwrap();
        assert_eq!((cut.left.len(), cut.right.len()), (5, 5));
        let error = search.best(&rows[..9], &ALL).unwrap_err();
        assert!(format!("{error}").contains("cannot be cut"), "{error}");

        // A feature with one value cannot be cut.
        let constant: Vec<[f64; FEATURES]> = (0..10).map(|_| [0.5; FEATURES]).collect();
        let search = Search::new(&constant, &targets, 2).unwrap();
        assert_eq!(search.best(&rows, &ALL).unwrap(), None);
    }

    #[test]
    fn garbled_input_is_refused() {
        println!("split search: NaN, a short target list, a zero least leaf, a bad row or feature are refused");
        let (mut features, mut targets) = stepped(0, 10);
        assert!(Search::new(&features, &targets[..9], 1).is_err());
        assert!(Search::new(&features, &targets, 0).is_err());
        targets[3] = f64::NAN;
        assert!(format!("{}", Search::new(&features, &targets, 1).err().unwrap()).contains("not finite"));
        targets[3] = 1.0;
        features[4][2] = f64::NAN;
        assert!(Search::new(&features, &targets, 1).is_err());
        features[4][2] = 0.5;
        let search = Search::new(&features, &targets, 1).unwrap();
        assert!(search.best(&[0, 1, 10], &ALL).is_err());
        assert!(search.best(&[0, 1, 2], &[4]).is_err());
        assert!(search.best(&[0, 1, 2], &[]).is_err());
    }
}
