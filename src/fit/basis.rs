// Regression bases and target transforms

use std::fmt;

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

use super::Bounds;
use crate::bound::Bound;
use crate::condition::Condition;

const VDD: usize = 0;
const TEMP: usize = 1;
const SLEW: usize = 2;
const LOAD: usize = 3;

/// Terms of the regression, all on the normalised features
/// [vdd, temp, ln slew, ln load]
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(tag = "name", rename_all = "snake_case")]
pub enum Basis {
    /// Every monomial of total degree up to `degree` in the four features
    Polynomial { degree: u32 },
    /// Monomials in (ln slew, ln load) times monomials in (vdd, temp)
    Separable { plane_degree: u32, condition_degree: u32 },
    /// Bilinear hats on raw slew (ns) and load (pF) knots, placed in
    /// ln slew and ln load, times monomials in (vdd, temp)
    Hat { slew_knots: Vec<f64>, load_knots: Vec<f64>, condition_degree: u32 },
    /// Chebyshev polynomials of total degree up to `degree` in the four
    /// features, plus the raw load and the raw slew (each over its largest
    /// value) times polynomials of degree up to `load_degree` and
    /// `slew_degree`. Delays and slews grow nearly linearly in load and, at
    /// slow inputs, in slew, which polynomials in the logarithms cannot
    /// follow. Supply and temperature powers stop at `condition_caps`,
    /// because the sample holds that many distinct levels less one. A load cap of zero leaves the
    /// load out, for targets that do not depend on it (disable delays).
    Mixed {
        degree: u32,
        load_degree: u32,
        slew_degree: u32,
        condition_caps: [u32; 2],
        #[serde(default, skip_serializing_if = "Option::is_none")]
        load_cap: Option<u32>,
    },
    /// The mixed basis with its slew group separable: the raw slew times Chebyshev products of
    /// degree up to `slew_plane_degree` in (ln slew, ln load) and `slew_condition_degree` in
    /// (supply, temperature). The ramp's share of a slow output edge moves with supply and
    /// temperature more than a total degree allows.
    MixedConditioned {
        degree: u32,
        load_degree: u32,
        slew_plane_degree: u32,
        slew_condition_degree: u32,
        condition_caps: [u32; 2],
    },
    /// The mixed basis split at the raw slew `knot` (ns): its terms, plus the slew beyond the
    /// knot (zero below it, over the largest slew) times Chebyshev polynomials of degree up to
    /// `knot_degree`. The two pieces meet at the knot, where the output edge turns from
    /// following the load to following the input ramp.
    MixedKnot { degree: u32, load_degree: u32, slew_degree: u32, knot: f64, knot_degree: u32, condition_caps: [u32; 2] },
    /// The mixed basis plus the squared load and the squared slew (each over its largest value)
    /// times Chebyshev polynomials of degree up to `square_degree`, for the square of an output
    /// slew, which is the square of a part driven by the load plus that of a part driven by the
    /// input ramp.
    Quadrature { degree: u32, load_degree: u32, slew_degree: u32, square_degree: u32, condition_caps: [u32; 2] },
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(tag = "name", rename_all = "snake_case")]
pub enum Transform {
    /// y = ln v
    Log,
    /// y = ln(v + offset_per_slew * slew), for delays that turn negative
    LogShift { offset_per_slew: f64 },
    /// y = v, each row weighted by the inverse of its error bound max(relative |v|, absolute) to make
    /// the least squares follow the bound
    Weighted,
    /// y = v², each row weighted by the inverse of the bound's share of y, 1 / (2 v bound), for an
    /// output slew whose load part and ramp part add in their squares
    Square,
    /// y = ln(v + offset_per_slew * slew), the delay counted from the time the input ramp crosses
    /// `share` of its swing rather than its 50 % point, each row weighted by the shifted delay over
    /// the bound
    Threshold { share: f64, offset_per_slew: f64 },
}

/// Basis made concrete for one set of bounds
#[derive(Debug, Clone)]
pub(crate) struct Layout {
    monomials: Vec<[u32; 4]>,
    max_degree: u32,
    /// Hat knots in normalised ln slew and ln load
    knots: Option<(Vec<f64>, Vec<f64>)>,
    /// Mixed basis, with the Chebyshev terms alone, times load and times slew, and the bounds of the
    /// raw load and slew
    mixed: Option<Mixed>,
}

#[derive(Debug, Clone)]
struct Mixed {
    plain: Vec<[u32; 4]>,
    load: Vec<[u32; 4]>,
    slew: Vec<[u32; 4]>,
    /// Knot as a share of the largest slew, with the terms that multiply the slew beyond it
    knot: Option<(f64, Vec<[u32; 4]>)>,
    /// Terms that multiply the squared load and, again, the squared slew
    squares: Vec<[u32; 4]>,
    ln_load_max: f64,
    ln_slew_max: f64,
    ln_load_min: f64,
    ln_slew_min: f64,
}

impl Basis {
    pub fn terms(&self) -> usize {
        match self {
            Basis::Polynomial { degree } => monomial_count(4, *degree),
            Basis::Separable { plane_degree, condition_degree } => {
                monomial_count(2, *plane_degree) * monomial_count(2, *condition_degree)
            }
            Basis::Hat { slew_knots, load_knots, condition_degree } => {
                slew_knots.len() * load_knots.len() * monomial_count(2, *condition_degree)
            }
            Basis::Mixed { degree, load_degree, slew_degree, condition_caps, load_cap } => {
                load_capped(*degree, condition_caps, *load_cap).len()
                    + load_terms(*load_degree, condition_caps, *load_cap).len()
                    + load_capped(*slew_degree, condition_caps, *load_cap).len()
            }
            Basis::MixedConditioned {
                degree,
                load_degree,
                slew_plane_degree,
                slew_condition_degree,
                condition_caps,
            } => {
                capped(*degree, condition_caps).len()
                    + capped(*load_degree, condition_caps).len()
                    + separable(*slew_plane_degree, *slew_condition_degree, condition_caps).len()
            }
            Basis::MixedKnot { degree, load_degree, slew_degree, knot_degree, condition_caps, .. } => {
                capped(*degree, condition_caps).len()
                    + capped(*load_degree, condition_caps).len()
                    + capped(*slew_degree, condition_caps).len()
                    + capped(*knot_degree, condition_caps).len()
            }
            Basis::Quadrature { degree, load_degree, slew_degree, square_degree, condition_caps } => {
                capped(*degree, condition_caps).len()
                    + capped(*load_degree, condition_caps).len()
                    + capped(*slew_degree, condition_caps).len()
                    + 2 * capped(*square_degree, condition_caps).len()
            }
        }
    }

    pub(crate) fn layout(&self, bounds: &Bounds) -> Result<Layout> {
        let layout = match self {
            Basis::Polynomial { degree } => Layout {
                monomials: monomials(&[VDD, TEMP, SLEW, LOAD], *degree),
                max_degree: *degree,
                knots: None,
                mixed: None,
            },
            Basis::Mixed { degree, load_degree, slew_degree, condition_caps, load_cap } => Layout::mixed(
                bounds,
                load_capped(*degree, condition_caps, *load_cap),
                load_terms(*load_degree, condition_caps, *load_cap),
                load_capped(*slew_degree, condition_caps, *load_cap),
                None,
            ),
            Basis::MixedConditioned {
                degree,
                load_degree,
                slew_plane_degree,
                slew_condition_degree,
                condition_caps,
            } => Layout::mixed(
                bounds,
                capped(*degree, condition_caps),
                capped(*load_degree, condition_caps),
                separable(*slew_plane_degree, *slew_condition_degree, condition_caps),
                None,
            ),
            Basis::MixedKnot { degree, load_degree, slew_degree, knot, knot_degree, condition_caps } => {
                // refuse a knot outside the slews
                let (low, high) = (bounds.ln_slew.min.exp(), bounds.ln_slew.max.exp());
                if !(knot.is_finite() && *knot > low && *knot < high) {
                    bail!("slew knot {knot} ns does not lie inside the fitted slews, {low:.6} ns to {high:.6} ns");
                }
                Layout::mixed(
                    bounds,
                    capped(*degree, condition_caps),
                    capped(*load_degree, condition_caps),
                    capped(*slew_degree, condition_caps),
                    Some((knot / high, capped(*knot_degree, condition_caps))),
                )
            }
            Basis::Quadrature { degree, load_degree, slew_degree, square_degree, condition_caps } => {
                let mut layout = Layout::mixed(
                    bounds,
                    capped(*degree, condition_caps),
                    capped(*load_degree, condition_caps),
                    capped(*slew_degree, condition_caps),
                    None,
                );
                if let Some(mixed) = layout.mixed.as_mut() {
                    mixed.squares = capped(*square_degree, condition_caps);
                    layout.max_degree = layout.max_degree.max(*square_degree);
                }
                layout
            }
            Basis::Separable { plane_degree, condition_degree } => {
                // multiply plane and condition monomials
                let plane = monomials(&[SLEW, LOAD], *plane_degree);
                let condition = monomials(&[VDD, TEMP], *condition_degree);
                let mut products = Vec::with_capacity(plane.len() * condition.len());
                for left in &plane {
                    for right in &condition {
                        products.push([left[0] + right[0], left[1] + right[1], left[2] + right[2], left[3] + right[3]]);
                    }
                }
                Layout {
                    monomials: products,
                    max_degree: (*plane_degree).max(*condition_degree),
                    knots: None,
                    mixed: None,
                }
            }
            Basis::Hat { slew_knots, load_knots, condition_degree } => {
                // place the knots
                let slew = normalised_knots("slew", slew_knots, bounds.ln_slew.min, bounds.ln_slew.max)?;
                let load = normalised_knots("load", load_knots, bounds.ln_load.min, bounds.ln_load.max)?;
                Layout {
                    monomials: monomials(&[VDD, TEMP], *condition_degree),
                    max_degree: *condition_degree,
                    knots: Some((slew, load)),
                    mixed: None,
                }
            }
        };
        Ok(layout)
    }
}

impl Layout {
    fn mixed(
        bounds: &Bounds,
        plain: Vec<[u32; 4]>,
        load: Vec<[u32; 4]>,
        slew: Vec<[u32; 4]>,
        knot: Option<(f64, Vec<[u32; 4]>)>,
    ) -> Layout {
        // take the highest power of any group
        let max_degree = plain
            .iter()
            .chain(&load)
            .chain(&slew)
            .chain(knot.iter().flat_map(|(_, terms)| terms))
            .flat_map(|exponents| exponents.iter().copied())
            .max()
            .unwrap_or(0);
        Layout {
            monomials: Vec::new(),
            max_degree,
            knots: None,
            mixed: Some(Mixed {
                plain,
                load,
                slew,
                knot,
                squares: Vec::new(),
                ln_load_max: bounds.ln_load.max,
                ln_slew_max: bounds.ln_slew.max,
                ln_load_min: bounds.ln_load.min,
                ln_slew_min: bounds.ln_slew.min,
            }),
        }
    }

    pub(crate) fn terms(&self) -> usize {
        if let Some(mixed) = &self.mixed {
            let beyond = mixed.knot.as_ref().map_or(0, |(_, terms)| terms.len());
            return mixed.plain.len() + mixed.load.len() + mixed.slew.len() + beyond + 2 * mixed.squares.len();
        }
        match &self.knots {
            Some((slew, load)) => slew.len() * load.len() * self.monomials.len(),
            None => self.monomials.len(),
        }
    }

    /// Fill `row` with every term at normalised features `x`
    pub(crate) fn row(&self, x: &[f64; 4], row: &mut [f64]) {
        // hand a mixed basis over
        if let Some(mixed) = &self.mixed {
            mixed.row(x, self.max_degree as usize, row);
            return;
        }

        // tabulate the feature powers
        let width = self.max_degree as usize + 1;
        let mut powers = vec![1.0; 4 * width];
        for feature in 0..4 {
            for power in 1..width {
                powers[feature * width + power] = powers[feature * width + power - 1] * x[feature];
            }
        }
        let monomial = |exponents: &[u32; 4]| -> f64 {
            (0..4).map(|feature| powers[feature * width + exponents[feature] as usize]).product()
        };

        // fill monomial or hat terms
        match &self.knots {
            None => {
                for (slot, exponents) in row.iter_mut().zip(&self.monomials) {
                    *slot = monomial(exponents);
                }
            }
            Some((slew_knots, load_knots)) => {
                let slew = hat_weights(slew_knots, x[SLEW]);
                let load = hat_weights(load_knots, x[LOAD]);
                let mut slot = 0;
                for slew_weight in &slew {
                    for load_weight in &load {
                        for exponents in &self.monomials {
                            row[slot] = slew_weight * load_weight * monomial(exponents);
                            slot += 1;
                        }
                    }
                }
            }
        }
    }

    /// Value of the fitted target (before the inverse transform)
    pub(crate) fn evaluate(&self, x: &[f64; 4], coefficients: &[f64]) -> f64 {
        let mut row = vec![0.0; self.terms()];
        self.row(x, &mut row);
        row.iter().zip(coefficients).map(|(term, coefficient)| term * coefficient).sum()
    }
}

impl Layout {
    /// Terms kept in a region [low, high] of the normalised features. A hat whose support misses
    /// the region is dropped, and so is the group beyond a slew knot that does not lie inside
    /// it, because below the knot the group is zero and above it the group repeats the slew terms.
    pub(crate) fn kept(&self, low: &[f64; 4], high: &[f64; 4]) -> Vec<usize> {
        // keep every term of a plain basis
        let mut kept: Vec<usize> = (0..self.terms()).collect();

        // drop the group beyond a knot outside
        if let Some(mixed) = &self.mixed {
            if let Some((knot, list)) = &mixed.knot {
                let position =
                    (knot.ln() + mixed.ln_slew_max - mixed.ln_slew_min) / (mixed.ln_slew_max - mixed.ln_slew_min);
                if !(low[SLEW] < position && position < high[SLEW]) {
                    kept.truncate(self.terms() - list.len());
                }
            }
        }

        // drop hats whose support misses
        if let Some((slew_knots, load_knots)) = &self.knots {
            let covers = |knots: &[f64], index: usize, low: f64, high: f64| {
                let below = if index == 0 { f64::NEG_INFINITY } else { knots[index - 1] };
                let above = if index + 1 == knots.len() { f64::INFINITY } else { knots[index + 1] };
                below < high && low < above
            };
            let per_hat = self.monomials.len();
            kept.retain(|term| {
                let hat = term / per_hat;
                let (slew, load) = (hat / load_knots.len(), hat % load_knots.len());
                covers(slew_knots, slew, low[SLEW], high[SLEW]) && covers(load_knots, load, low[LOAD], high[LOAD])
            });
        }
        kept
    }
}

impl Mixed {
    fn row(&self, x: &[f64; 4], max_degree: usize, row: &mut [f64]) {
        // tabulate the Chebyshev values
        let width = max_degree + 1;
        let mut chebyshev = vec![1.0; 4 * width];
        for feature in 0..4 {
            let z = 2.0 * x[feature] - 1.0;
            for power in 1..width {
                chebyshev[feature * width + power] = if power == 1 {
                    z
                } else {
                    2.0 * z * chebyshev[feature * width + power - 1] - chebyshev[feature * width + power - 2]
                };
            }
        }
        let term = |exponents: &[u32; 4]| -> f64 {
            (0..4).map(|feature| chebyshev[feature * width + exponents[feature] as usize]).product()
        };

        // recover load and slew ratios
        let load = (self.ln_load_min + x[LOAD] * (self.ln_load_max - self.ln_load_min) - self.ln_load_max).exp();
        let slew = (self.ln_slew_min + x[SLEW] * (self.ln_slew_max - self.ln_slew_min) - self.ln_slew_max).exp();

        // fill the three groups
        let mut slot = 0;
        for (factor, list) in [(1.0, &self.plain), (load, &self.load), (slew, &self.slew)] {
            for exponents in list {
                row[slot] = factor * term(exponents);
                slot += 1;
            }
        }

        // fill the group beyond the knot
        if let Some((knot, list)) = &self.knot {
            let beyond = (slew - knot).max(0.0);
            for exponents in list {
                row[slot] = beyond * term(exponents);
                slot += 1;
            }
        }

        // fill the squared groups
        for factor in [load * load, slew * slew] {
            for exponents in &self.squares {
                row[slot] = factor * term(exponents);
                slot += 1;
            }
        }
    }
}

impl Transform {
    /// Fitted target of value `value` (ns) at `point`
    pub fn forward(&self, value: f64, point: &Condition) -> Result<f64> {
        match *self {
            Transform::Log => {
                if value.is_nan() || value <= 0.0 {
                    bail!("value {value} ns at {point} is not positive, so the log transform cannot take it");
                }
                Ok(value.ln())
            }
            Transform::LogShift { offset_per_slew } => {
                if !(offset_per_slew.is_finite() && offset_per_slew > 0.0) {
                    bail!("log shift needs a positive offset per slew, got {offset_per_slew}");
                }
                let shifted = value + offset_per_slew * point.slew;
                if shifted.is_nan() || shifted <= 0.0 {
                    bail!(
                        "value {value} ns at {point} is at or below -{offset_per_slew} x slew, so the log shift cannot take it"
                    );
                }
                Ok(shifted.ln())
            }
            Transform::Weighted => {
                if !value.is_finite() {
                    bail!("value {value} ns at {point} is not finite");
                }
                Ok(value)
            }
            Transform::Square => {
                if !(value.is_finite() && value > 0.0) {
                    bail!("value {value} ns at {point} is not positive, so it cannot be fitted as a square");
                }
                Ok(value * value)
            }
            Transform::Threshold { share, offset_per_slew } => {
                self.check()?;
                let shifted = value + offset_per_slew * point.slew;
                if shifted.is_nan() || shifted <= 0.0 {
                    bail!(
                        "value {value} ns at {point} is at or before the input has covered {share} of its swing, so the threshold form cannot take it"
                    );
                }
                Ok(shifted.ln())
            }
        }
    }

    /// Refuse parameters that the transform cannot take
    pub fn check(&self) -> Result<()> {
        if let Transform::Threshold { share, offset_per_slew } = *self {
            if !((0.0..0.5).contains(&share) && offset_per_slew.is_finite() && offset_per_slew > 0.0) {
                bail!(
                    "a threshold form needs a share in [0, 0.5) and a positive offset per slew, got {share} and {offset_per_slew}"
                );
            }
        }
        Ok(())
    }

    /// Weight of a row in the least squares, where the row's value `value` is taken at `point`
    pub fn weight(&self, value: f64, point: &Condition, bound: Bound) -> f64 {
        match *self {
            Transform::Weighted => 1.0 / bound.allowed(value),
            Transform::Square => 1.0 / (2.0 * value.abs() * bound.allowed(value)),
            Transform::Threshold { offset_per_slew, .. } => {
                (value + offset_per_slew * point.slew) / bound.allowed(value)
            }
            Transform::Log | Transform::LogShift { .. } => 1.0,
        }
    }

    /// Value (ns) of fitted target `target` at `point`
    pub fn inverse(&self, target: f64, point: &Condition) -> f64 {
        match *self {
            Transform::Log => target.exp(),
            Transform::LogShift { offset_per_slew } => target.exp() - offset_per_slew * point.slew,
            Transform::Weighted => target,
            // A fitted square below zero gives a negative slew, which the figures count as an
            // error, rather than no answer.
            Transform::Square => target.signum() * target.abs().sqrt(),
            Transform::Threshold { offset_per_slew, .. } => target.exp() - offset_per_slew * point.slew,
        }
    }
}

impl fmt::Display for Basis {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Basis::Polynomial { degree } => write!(f, "polynomial degree {degree}"),
            Basis::Separable { plane_degree, condition_degree } => {
                write!(f, "separable plane degree {plane_degree} condition degree {condition_degree}")
            }
            Basis::Hat { slew_knots, load_knots, condition_degree } => {
                write!(f, "hat {} x {} knots condition degree {condition_degree}", slew_knots.len(), load_knots.len())
            }
            Basis::Mixed { degree, load_degree, slew_degree, .. } => {
                write!(f, "Chebyshev degree {degree}, load times degree {load_degree}, slew times degree {slew_degree}")
            }
            Basis::MixedConditioned { degree, load_degree, slew_plane_degree, slew_condition_degree, .. } => write!(
                f,
                "Chebyshev degree {degree}, load times degree {load_degree}, slew times degree {slew_plane_degree} in slew and load by {slew_condition_degree} in supply and temperature"
            ),
            Basis::MixedKnot { degree, load_degree, slew_degree, knot, knot_degree, .. } => write!(
                f,
                "Chebyshev degree {degree}, load times degree {load_degree}, slew times degree {slew_degree}, slew beyond {knot} ns times degree {knot_degree}"
            ),
            Basis::Quadrature { degree, load_degree, slew_degree, square_degree, .. } => write!(
                f,
                "Chebyshev degree {degree}, load times degree {load_degree}, slew times degree {slew_degree}, squared load and squared slew times degree {square_degree}"
            ),
        }
    }
}

impl fmt::Display for Transform {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Transform::Log => write!(f, "log"),
            Transform::LogShift { offset_per_slew } => {
                write!(f, "log shift {offset_per_slew} x slew")
            }
            Transform::Weighted => write!(f, "value weighted by its bound"),
            Transform::Square => write!(f, "square weighted by its bound"),
            Transform::Threshold { share, .. } => {
                write!(f, "log of the delay from {share} of the input swing, weighted by its bound")
            }
        }
    }
}

/// Number of monomials of total degree up to `degree` in `vars` variables
fn monomial_count(vars: u32, degree: u32) -> usize {
    (1..=vars as usize).fold(1, |count, k| count * (degree as usize + k) / k)
}

/// Exponent vectors over `features` of total degree up to `degree`, lowest degree first
fn monomials(features: &[usize], degree: u32) -> Vec<[u32; 4]> {
    // grow one feature at a time
    let mut list = vec![[0u32; 4]];
    for &feature in features {
        let mut grown = Vec::new();
        for exponents in &list {
            let used: u32 = exponents.iter().sum();
            for power in 0..=degree - used {
                let mut next = *exponents;
                next[feature] = power;
                grown.push(next);
            }
        }
        list = grown;
    }

    // order by total degree
    list.sort_by_key(|exponents| (exponents.iter().sum::<u32>(), std::cmp::Reverse(*exponents)));
    list
}

/// Exponent vectors of total degree up to `degree` in all four features,
/// with the supply and temperature powers capped
fn capped(degree: u32, caps: &[u32; 2]) -> Vec<[u32; 4]> {
    monomials(&[VDD, TEMP, SLEW, LOAD], degree)
        .into_iter()
        .filter(|exponents| exponents[VDD] <= caps[0] && exponents[TEMP] <= caps[1])
        .collect()
}

/// Exponents as `capped` gives them, with the load power capped too where a cap is given
fn load_capped(degree: u32, caps: &[u32; 2], load_cap: Option<u32>) -> Vec<[u32; 4]> {
    capped(degree, caps).into_iter().filter(|exponents| load_cap.is_none_or(|cap| exponents[LOAD] <= cap)).collect()
}

/// Terms that multiply the raw load, none where the load is left out
fn load_terms(degree: u32, caps: &[u32; 2], load_cap: Option<u32>) -> Vec<[u32; 4]> {
    if load_cap == Some(0) {
        return Vec::new();
    }
    load_capped(degree, caps, load_cap)
}

/// Products of Chebyshev exponents of degree up to `plane_degree` in (ln slew, ln load) and
/// `condition_degree` in (supply, temperature), with the supply and temperature powers capped
fn separable(plane_degree: u32, condition_degree: u32, caps: &[u32; 2]) -> Vec<[u32; 4]> {
    let plane = monomials(&[SLEW, LOAD], plane_degree);
    let condition = monomials(&[VDD, TEMP], condition_degree);
    let mut products = Vec::with_capacity(plane.len() * condition.len());
    for left in &plane {
        for right in condition.iter().filter(|exponents| exponents[VDD] <= caps[0] && exponents[TEMP] <= caps[1]) {
            products.push([right[VDD], right[TEMP], left[SLEW], left[LOAD]]);
        }
    }
    products
}

/// Raw knots (ns or pF) placed on the normalised log axis of range [min, max]
fn normalised_knots(axis: &str, knots: &[f64], min: f64, max: f64) -> Result<Vec<f64>> {
    // refuse bad knots
    if knots.len() < 2 {
        bail!("hat basis needs at least two {axis} knots, got {}", knots.len());
    }
    if knots.iter().any(|knot| !(knot.is_finite() && *knot > 0.0)) {
        bail!("hat {axis} knots must be positive, got {knots:?}");
    }
    if knots.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("hat {axis} knots must rise strictly, got {knots:?}");
    }

    // place them on the axis
    Ok(knots.iter().map(|knot| (knot.ln() - min) / (max - min)).collect())
}

/// Weights of the hats at `t`. The end intervals are extended to make a point beyond the outer
/// knots extrapolate linearly instead of dropping to zero.
fn hat_weights(knots: &[f64], t: f64) -> Vec<f64> {
    // find the knot interval
    let interval = knots[1..knots.len() - 1].iter().take_while(|knot| **knot <= t).count();
    let fraction = (t - knots[interval]) / (knots[interval + 1] - knots[interval]);

    // split between its two knots
    let mut weights = vec![0.0; knots.len()];
    weights[interval] = 1.0 - fraction;
    weights[interval + 1] = fraction;
    weights
}
