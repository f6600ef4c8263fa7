// Model file

use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::basis::Layout;
use super::{Basis, Figures, Transform, Tree};
use crate::condition::Condition;

pub const KIND: &str = "mlr";

/// Kind of a model tree, whose leaves hold terms of its basis
pub const TREE_KIND: &str = "model_tree";

/// Relative tolerance, as a fraction of a feature's range, within which a
/// query just outside the fitted range is still answered
pub const RANGE_TOLERANCE: f64 = 1e-9;

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Range {
    pub min: f64,
    pub max: f64,
}

/// Normalisation bounds of the features, ln slew in ln ns and ln load in ln pF
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Bounds {
    pub vdd: Range,
    pub temp: Range,
    pub ln_slew: Range,
    pub ln_load: Range,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Model {
    pub generated: String,
    pub cell: String,
    pub arc: String,
    pub edge: String,
    pub quantity: String,
    pub kind: String,
    pub basis: Basis,
    pub transform: Transform,
    pub bounds: Bounds,
    /// Least and greatest measured value of the data set, in ns
    pub values: Range,
    /// Coefficients of an MLR model, empty in a model tree
    pub coefficients: Vec<f64>,
    /// Splits and leaves of a model tree, absent in an MLR model
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub tree: Option<Tree>,
    pub split_seed: u64,
    pub fold_seed: u64,
    pub folds: usize,
    pub training_rows: usize,
    pub validation_rows: usize,
    pub test_rows: usize,
    pub bound_relative: f64,
    pub bound_absolute: f64,
    pub out_of_fold: Figures,
    pub test: Figures,
    /// Figures on the selection points, where the caller gave them
    pub selection: Option<Figures>,
}

impl Range {
    /// Least and greatest of `values`, refused where they are not finite or do not differ
    pub fn spanning(values: impl IntoIterator<Item = f64>) -> Result<Range> {
        let mut range = Range { min: f64::INFINITY, max: f64::NEG_INFINITY };
        for value in values {
            if !value.is_finite() {
                bail!("value {value} is not finite");
            }
            range.min = range.min.min(value);
            range.max = range.max.max(value);
        }
        range.check_values()?;
        Ok(range)
    }

    /// The range with one span added at each end
    pub fn widened(&self) -> (f64, f64) {
        let span = self.max - self.min;
        (self.min - span, self.max + span)
    }

    fn check_values(&self) -> Result<()> {
        if !(self.min.is_finite() && self.max.is_finite() && self.max > self.min) {
            bail!("measured values {} ns to {} ns are not a finite range", self.min, self.max);
        }
        Ok(())
    }
}

impl Bounds {
    /// Minimum and maximum of each feature over `points`
    pub fn from_points(points: &[Condition]) -> Result<Bounds> {
        if points.is_empty() {
            bail!("bounds need at least one point");
        }

        // gather the extremes
        let mut ranges = [Range { min: f64::INFINITY, max: f64::NEG_INFINITY }; 4];
        for point in points {
            let features = raw_features(point)?;
            for (range, value) in ranges.iter_mut().zip(features) {
                range.min = range.min.min(value);
                range.max = range.max.max(value);
            }
        }

        // refuse empty ranges
        let bounds = Bounds { vdd: ranges[0], temp: ranges[1], ln_slew: ranges[2], ln_load: ranges[3] };
        bounds.check()?;
        Ok(bounds)
    }

    /// Features of `point` scaled to [0, 1], refused outside the range
    pub fn normalise(&self, point: &Condition) -> Result<[f64; 4]> {
        // scale each feature
        let raw = raw_features(point)?;
        let ranges = self.ranges();
        let mut x = [0.0; 4];
        for feature in 0..4 {
            let range = ranges[feature];
            x[feature] = (raw[feature] - range.min) / (range.max - range.min);

            // Check in normalised units, because the tolerance is a fraction of the range.
            if !(x[feature] >= -RANGE_TOLERANCE && x[feature] <= 1.0 + RANGE_TOLERANCE) {
                let (name, unit, logarithmic) = FEATURES[feature];
                let shown = |value: f64| if logarithmic { value.exp() } else { value };
                bail!(
                    "{name} {} {unit} at {point} is outside the fitted range {} {unit} to {} {unit}",
                    round(shown(raw[feature])),
                    round(shown(range.min)),
                    round(shown(range.max))
                );
            }
        }
        Ok(x)
    }

    fn ranges(&self) -> [Range; 4] {
        [self.vdd, self.temp, self.ln_slew, self.ln_load]
    }

    fn check(&self) -> Result<()> {
        for (range, (name, unit, logarithmic)) in self.ranges().iter().zip(FEATURES) {
            if !(range.min.is_finite() && range.max.is_finite() && range.max > range.min) {
                let shown = |value: f64| if logarithmic { value.exp() } else { value };
                bail!(
                    "{name} has an empty range ({} {unit} to {} {unit}), so it cannot be normalised",
                    round(shown(range.min)),
                    round(shown(range.max))
                );
            }
        }
        Ok(())
    }
}

/// A model with its basis laid out once, for many predictions
pub struct Predictor<'a> {
    model: &'a Model,
    layout: Layout,
}

impl Predictor<'_> {
    /// Predicted value (ns) at `point`, refused outside the fitted range
    pub fn predict(&self, point: &Condition) -> Result<f64> {
        let x = self.model.bounds.normalise(point)?;
        let target = match &self.model.tree {
            None => self.layout.evaluate(&x, &self.model.coefficients),
            Some(tree) => {
                let mut row = vec![0.0; self.layout.terms()];
                self.layout.row(&x, &mut row);
                tree.evaluate(&row, &x)
            }
        };
        let value = self.model.transform.inverse(target, point);
        if !value.is_finite() {
            bail!("prediction at {point} is not finite");
        }

        // refuse an answer a span beyond the data
        let (low, high) = self.model.values.widened();
        if !(low..=high).contains(&value) {
            return Err(Beyond { value, point: *point, values: self.model.values }.into());
        }
        Ok(value)
    }
}

/// A prediction that the model refuses because it lies more than one span beyond the values it
/// was fitted to. A check that compares predictions finds the refused value here.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Beyond {
    pub value: f64,
    pub point: Condition,
    pub values: Range,
}

impl std::fmt::Display for Beyond {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(
            formatter,
            "prediction {} ns at {} lies more than one span beyond the measured values {} ns to {} ns",
            shown(self.value),
            self.point,
            round(self.values.min),
            round(self.values.max)
        )
    }
}

impl std::error::Error for Beyond {}

impl Model {
    /// The model with its basis laid out and checked against its coefficients
    pub fn predictor(&self) -> Result<Predictor<'_>> {
        let layout = self.basis.layout(&self.bounds)?;
        if let Some(tree) = &self.tree {
            tree.check(layout.terms())?;
            return Ok(Predictor { model: self, layout });
        }
        if layout.terms() != self.coefficients.len() {
            bail!(
                "{} has {} terms but the model holds {} coefficients",
                self.basis,
                layout.terms(),
                self.coefficients.len()
            );
        }
        Ok(Predictor { model: self, layout })
    }

    /// Predicted value (ns) at `point`, refused outside the fitted range
    pub fn predict(&self, point: &Condition) -> Result<f64> {
        self.predictor()?.predict(point)
    }

    /// JSON text whose first line starts with the generated notice
    pub fn to_json(&self) -> Result<String> {
        let pretty = serde_json::to_string_pretty(self).context("cannot serialise the model")?;

        // pull the first field up
        let Some(rest) = pretty.strip_prefix("{\n  \"generated\": ") else {
            bail!("serialised model does not start with its generated field");
        };
        Ok(format!("{{\"generated\": {rest}\n"))
    }

    pub fn write(&self, path: impl AsRef<Path>) -> Result<()> {
        let path = path.as_ref();
        let text = self.to_json()?;
        std::fs::write(path, text).with_context(|| format!("cannot write model file {}", path.display()))
    }

    pub fn read(path: impl AsRef<Path>) -> Result<Model> {
        let path = path.as_ref();
        let text =
            std::fs::read_to_string(path).with_context(|| format!("cannot read model file {}", path.display()))?;
        Model::parse(&text, path)
    }

    /// The model held in `text`, read from the model file at `path`
    pub fn parse(text: &str, path: &Path) -> Result<Model> {
        // Check the kind before the fields. Another kind of model then gets a clear message.
        let value: serde_json::Value = serde_json::from_str(text)
            .with_context(|| format!("model file {} does not parse as JSON", path.display()))?;
        let kind = match value.get("kind").and_then(|kind| kind.as_str()) {
            Some(kind @ (KIND | TREE_KIND)) => kind.to_string(),
            Some(other) => bail!("model file {} holds a {other} model, not {KIND} or {TREE_KIND}", path.display()),
            None => bail!("model file {} has no kind field", path.display()),
        };

        // parse the fields
        let model: Model = serde_json::from_value(value)
            .with_context(|| format!("model file {} is not a valid {kind} model", path.display()))?;

        // check the parts agree
        model.bounds.check().with_context(|| format!("model file {}", path.display()))?;
        model.values.check_values().with_context(|| format!("model file {}", path.display()))?;
        if let Transform::LogShift { offset_per_slew } = model.transform {
            if !(offset_per_slew.is_finite() && offset_per_slew > 0.0) {
                bail!("model file {} has a log shift offset of {offset_per_slew}, not above zero", path.display());
            }
        }
        model.transform.check().with_context(|| format!("model file {}", path.display()))?;
        let terms = model.basis.terms();
        match (&model.tree, kind.as_str()) {
            (None, KIND) => {
                if terms != model.coefficients.len() {
                    bail!(
                        "model file {} holds {} coefficients but its basis ({}) has {terms} terms",
                        path.display(),
                        model.coefficients.len(),
                        model.basis
                    );
                }
            }
            (Some(tree), TREE_KIND) => {
                if !model.coefficients.is_empty() {
                    bail!("model file {} is a model tree but holds coefficients outside its leaves", path.display());
                }
                tree.check(terms).with_context(|| format!("model file {}", path.display()))?;
            }
            (None, _) => bail!("model file {} is a model tree without a tree", path.display()),
            (Some(_), _) => bail!("model file {} is an {KIND} model but holds a tree", path.display()),
        }
        Ok(model)
    }
}

/// Name, unit and whether the feature is the logarithm of the named input
const FEATURES: [(&str, &str, bool); 4] =
    [("vdd", "V", false), ("temp", "C", false), ("slew", "ns", true), ("load", "pF", true)];

/// Raw features [vdd, temp, ln slew, ln load] of `point`
pub(crate) fn raw_features(point: &Condition) -> Result<[f64; 4]> {
    if !(point.supply.is_finite() && point.temperature.is_finite()) {
        bail!("point {point} has a supply or temperature that is not finite");
    }
    if !(point.slew.is_finite() && point.slew > 0.0 && point.load.is_finite() && point.load > 0.0) {
        bail!("point {point} needs a slew and a load above zero");
    }
    Ok([point.supply, point.temperature, point.slew.ln(), point.load.ln()])
}

/// `value` for a message, in exponent form where it is large
fn shown(value: f64) -> String {
    if value.abs() < 1e4 {
        round(value).to_string()
    } else {
        format!("{value:.5e}")
    }
}

/// `value` rounded to six significant digits for messages
pub fn round(value: f64) -> f64 {
    format!("{value:.5e}").parse().unwrap_or(value)
}
