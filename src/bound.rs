// Error bound

use anyhow::{ensure, Result};
use serde::{Deserialize, Serialize};

/// Bound on a difference, max(relative x |reference|, absolute)
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Bound {
    pub relative: f64,
    pub absolute: f64,
}

impl Bound {
    pub fn new(relative: f64, absolute: f64) -> Result<Bound> {
        let bound = Bound { relative, absolute };
        bound.check()?;
        Ok(bound)
    }

    /// Refuse a bound that is not finite, negative or zero in both parts
    pub fn check(&self) -> Result<()> {
        ensure!(
            self.relative.is_finite() && self.relative >= 0.0 && self.absolute.is_finite() && self.absolute >= 0.0,
            "an error bound needs finite, non-negative parts, got {} and {}",
            self.relative,
            self.absolute
        );
        ensure!(self.relative > 0.0 || self.absolute > 0.0, "an error bound of zero allows nothing");
        Ok(())
    }

    /// Difference that the bound allows around a reference
    pub fn allowed(&self, reference: f64) -> f64 {
        (self.relative * reference.abs()).max(self.absolute)
    }

    /// |value - reference| over the allowed difference, where above 1 is a miss. A value or
    /// reference that is not finite gives infinity.
    pub fn ratio(&self, value: f64, reference: f64) -> f64 {
        if !(value.is_finite() && reference.is_finite()) {
            return f64::INFINITY;
        }
        let difference = (value - reference).abs();
        let allowed = self.allowed(reference);
        if difference == 0.0 {
            0.0
        } else if allowed == 0.0 {
            f64::INFINITY
        } else {
            difference / allowed
        }
    }

    pub fn passes(&self, value: f64, reference: f64) -> bool {
        self.ratio(value, reference) <= 1.0
    }
}

impl std::fmt::Display for Bound {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        // Round to six digits, so that 7 % is not shown as 7.000000000000001 %.
        let shown = |value: f64| format!("{value:.5e}").parse().unwrap_or(value);
        write!(formatter, "{} % or {} ps", shown(100.0 * self.relative), shown(1000.0 * self.absolute))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn each_part_just_past_its_limit() {
        println!("bound of 5 % or 2 ps, each part just past its limit");
        let bound = Bound::new(0.05, 0.002).unwrap();

        // The relative part governs above 40 ps.
        assert!(bound.passes(1.0499, 1.0));
        assert!(!bound.passes(1.0501, 1.0));
        assert!(bound.passes(0.9501, 1.0));
        assert!(!bound.passes(0.9499, 1.0));

        // The absolute part governs below 40 ps.
        assert!(bound.passes(0.0119, 0.010));
        assert!(!bound.passes(0.0121, 0.010));
        assert!(!bound.passes(-0.0021, 0.0));

        // Compare the ratio with a hand calculation, in which 3 ps off 100 ps is 0.6 of 5 ps.
        assert!((bound.ratio(0.103, 0.100) - 0.6).abs() < 1e-12);
    }

    #[test]
    fn reference_is_the_second_value() {
        println!("the relative part scales with the reference, in either order");
        let bound = Bound::new(0.10, 0.0).unwrap();
        assert!(bound.passes(1.0999, 1.0));
        assert!(!bound.passes(1.0, 0.9));
        assert!((bound.ratio(1.1, 1.0) - 1.0).abs() < 1e-12);
        assert!((bound.ratio(1.0, 1.1) - 0.1 / 0.11).abs() < 1e-12);
    }

    #[test]
    fn values_that_are_not_finite_never_pass() {
        println!("not-a-number and infinity never pass; a zero bound passes only equality");
        let bound = Bound::new(0.05, 0.002).unwrap();
        assert!(!bound.passes(f64::NAN, 1.0));
        assert!(!bound.passes(1.0, f64::INFINITY));
        assert_eq!(bound.ratio(f64::NAN, 1.0), f64::INFINITY);
        let relative = Bound::new(0.10, 0.0).unwrap();
        assert!(relative.passes(0.0, 0.0));
        assert!(!relative.passes(1e-18, 0.0));
    }

    #[test]
    fn a_bound_is_named_in_percent_and_ps() {
        println!("bounds named in percent and ps, six digits at most");
        assert_eq!(Bound::new(0.05, 0.002).unwrap().to_string(), "5 % or 2 ps");
        assert_eq!(Bound::new(0.07, 0.0012).unwrap().to_string(), "7 % or 1.2 ps");
        assert_eq!(Bound::new(0.04, 0.0015).unwrap().to_string(), "4 % or 1.5 ps");
    }

    #[test]
    fn bad_bounds_are_refused() {
        println!("bad bounds");
        assert!(Bound::new(-0.01, 0.002).is_err());
        assert!(Bound::new(0.05, f64::NAN).is_err());
        assert!(Bound::new(0.0, 0.0).is_err());
    }
}
