// Error figures

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

use crate::bound::Bound;
use crate::condition::Condition;

/// Bin edges of the error histogram, signed relative error in percent
pub const HISTOGRAM_EDGES: [f64; 11] = [-5.0, -3.0, -2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0, 3.0, 5.0];

/// Figures of predictions against values, all in ns after the inverse transform
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Figures {
    pub rows: usize,
    /// Greatest |predicted - value| / max(relative x |value|, absolute)
    pub worst_ratio: f64,
    pub worst_point: Condition,
    pub rmse: f64,
    pub r_squared: f64,
    /// Greatest |predicted - value| / |value| over rows whose value is not zero
    pub worst_relative: f64,
    pub worst_absolute: f64,
    /// Counts below the first edge, in each [edge, next edge) and at or above the last edge
    pub histogram: Vec<usize>,
    /// Greatest error over the use case 1 bound, where the caller gave that bound
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub worst_use_ratio: Option<f64>,
}

impl Figures {
    pub fn new(points: &[Condition], values: &[f64], predictions: &[f64], bound: Bound) -> Result<Figures> {
        // check the inputs
        if points.is_empty() || points.len() != values.len() || points.len() != predictions.len() {
            bail!(
                "figures need one point, value and prediction a row, got {}, {} and {}",
                points.len(),
                values.len(),
                predictions.len()
            );
        }
        if !(bound.check().is_ok() && bound.absolute > 0.0) {
            bail!("error bound needs relative >= 0 and absolute > 0, got {bound:?}");
        }
        for ((point, value), predicted) in points.iter().zip(values).zip(predictions) {
            if !value.is_finite() || !predicted.is_finite() {
                bail!("value {value} ns or prediction {predicted} ns at {point} is not finite");
            }
        }

        // find the worst rows
        let mut worst_ratio = -1.0;
        let mut worst_point = points[0];
        let mut worst_relative: f64 = 0.0;
        let mut worst_absolute: f64 = 0.0;
        let mut histogram = vec![0; HISTOGRAM_EDGES.len() + 1];
        for ((point, &value), &predicted) in points.iter().zip(values).zip(predictions) {
            let ratio = bound.ratio(predicted, value);
            if ratio > worst_ratio {
                worst_ratio = ratio;
                worst_point = *point;
            }
            let error = predicted - value;
            worst_absolute = worst_absolute.max(error.abs());
            if value != 0.0 {
                worst_relative = worst_relative.max(error.abs() / value.abs());
            }

            // bin the signed relative error
            let percent = if error == 0.0 { 0.0 } else { 100.0 * error / value.abs() };
            let bin = HISTOGRAM_EDGES.iter().filter(|edge| percent >= **edge).count();
            histogram[bin] += 1;
        }

        // sum the squares
        let rows = values.len() as f64;
        let mean = values.iter().sum::<f64>() / rows;
        let residual: f64 = values.iter().zip(predictions).map(|(value, predicted)| (predicted - value).powi(2)).sum();
        let total: f64 = values.iter().map(|value| (value - mean).powi(2)).sum();
        if total <= 0.0 {
            bail!("R² is undefined because all {} values equal {mean} ns", values.len());
        }

        Ok(Figures {
            rows: values.len(),
            worst_ratio,
            worst_point,
            rmse: (residual / rows).sqrt(),
            r_squared: 1.0 - residual / total,
            worst_relative,
            worst_absolute,
            histogram,
            worst_use_ratio: None,
        })
    }

    /// The same figures with the worst error over a second bound, the use case 1 bound
    pub fn with_use_bound(mut self, values: &[f64], predictions: &[f64], bound: Bound) -> Figures {
        let worst = values.iter().zip(predictions).map(|(value, predicted)| bound.ratio(*predicted, *value));
        self.worst_use_ratio = Some(worst.fold(0.0, f64::max));
        self
    }
}
