// Continuity of a slew sweep

use crate::bound::Bound;
use anyhow::{ensure, Result};

/// A point of a sweep whose step departs from the local trend by more than the bound allows
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Departure {
    /// Index of the point in the sweep
    pub index: usize,
    pub slew: f64,
    pub value: f64,
    /// Its step less the mean of the two steps beside it, in the values' unit
    pub departure: f64,
    pub allowed: f64,
}

/// Slews of a sweep from `first` to `last`, evenly spaced in log and at least `per_decade` a decade,
/// both ends included
pub fn sweep_slews(first: f64, last: f64, per_decade: usize) -> Result<Vec<f64>> {
    ensure!(first > 0.0 && last > first && last.is_finite(), "a sweep from {first} to {last} is not a range");
    ensure!(per_decade >= 2, "a sweep of {per_decade} slews a decade is too coarse");
    let decades = (last / first).log10();
    let intervals = (decades * per_decade as f64 - 1e-9).ceil().max(1.0) as usize;
    Ok((0..=intervals).map(|k| first * (last / first).powf(k as f64 / intervals as f64)).collect())
}

/// Points of a sweep whose step departs from the mean of the two steps beside it by more than the
/// bound allows around the point's value. The step into a point is judged when a step lies on
/// each side of it, so the first two and the last point are judged only through their neighbours.
/// A value that is not finite, a sweep of unequal lengths or one of fewer than four points is
/// refused, because its continuity is unknown.
pub fn departures(slews: &[f64], values: &[f64], bound: &Bound) -> Result<Vec<Departure>> {
    // refuse a sweep that cannot be judged
    ensure!(slews.len() == values.len(), "{} values for {} slews", values.len(), slews.len());
    ensure!(values.len() >= 4, "a sweep of {} points has no step with a step on each side", values.len());
    for (slew, value) in slews.iter().zip(values) {
        ensure!(value.is_finite(), "the value at slew {slew} is {value}, so the sweep cannot be judged");
    }
    ensure!(slews.windows(2).all(|pair| pair[1] > pair[0]), "the slews of a sweep must rise");

    // compare each step with its neighbours
    let steps: Vec<f64> = values.windows(2).map(|pair| pair[1] - pair[0]).collect();
    let mut found = Vec::new();
    for step in 1..steps.len() - 1 {
        let index = step + 1;
        let departure = steps[step] - 0.5 * (steps[step - 1] + steps[step + 1]);
        let allowed = bound.allowed(values[index]);
        if departure.abs() > allowed {
            found.push(Departure { index, slew: slews[index], value: values[index], departure, allowed });
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Half the write bound of the default configuration, in ns
    fn half_write_bound() -> Bound {
        let config = crate::config::Config::embedded().unwrap();
        let share = config.disable.continuity_share;
        Bound::new(share * config.fit.write_relative, share * config.fit.write_absolute_ns).unwrap()
    }

    fn sweep(per_decade: usize) -> Vec<f64> {
        sweep_slews(0.01, 1.5, per_decade).unwrap()
    }

    #[test]
    fn sweep_covers_the_range_at_its_density() {
        println!("sweep: 0.01 ns to 1.5 ns at 20 a decade gives 45 points, both ends included");
        let slews = sweep(20);
        assert_eq!(slews.len(), 45);
        assert!((slews[0] - 0.01).abs() < 1e-15 && (slews[44] - 1.5).abs() < 1e-12);
        let ratio = slews[1] / slews[0];
        assert!(ratio <= 10f64.powf(1.0 / 20.0) && ratio > 10f64.powf(1.0 / 21.0), "{ratio}");
        assert!(slews.windows(2).all(|pair| (pair[1] / pair[0] - ratio).abs() < 1e-12));

        // exactly one decade at 20 a decade
        assert_eq!(sweep_slews(0.1, 1.0, 20).unwrap().len(), 21);
        assert!(sweep_slews(0.1, 0.1, 20).is_err());
        assert!(sweep_slews(0.0, 1.0, 20).is_err());
        assert!(sweep_slews(0.1, 1.0, 1).is_err());
    }

    #[test]
    fn a_jump_just_past_the_limit_fails_and_one_just_under_passes() {
        let bound = half_write_bound();
        let slews = sweep(20);
        println!("continuity: a 20 ps flat sweep with one step of 0.6 ps plus and minus a little ({bound})");

        // At 20 ps the absolute part, 0.6 ps, is the larger.
        for (jump, fails) in [(0.000601, true), (0.000599, false), (-0.000601, true), (-0.000599, false)] {
            let mut values = vec![0.020; slews.len()];
            for value in &mut values[20..] {
                *value += jump;
            }
            let found = departures(&slews, &values, &bound).unwrap();
            println!("  jump {:.3} ps: {} points past the limit", jump * 1e3, found.len());
            assert_eq!(!found.is_empty(), fails, "jump {jump}");
            if fails {
                assert_eq!(found.len(), 1);
                assert_eq!(found[0].index, 20);
                assert!((found[0].departure - jump).abs() < 1e-12);
            }
        }

        // At 100 ps the relative part is the larger. It is taken of the value after the jump, so the
        // limit is 1.5 ps / (1 - 1.5 %) = 1.5228 ps.
        for (jump, fails) in [(0.001524, true), (0.001521, false)] {
            let mut values = vec![0.100; slews.len()];
            for value in &mut values[30..] {
                *value += jump;
            }
            let found = departures(&slews, &values, &bound).unwrap();
            println!("  jump {:.2} ps at 100 ps: {} points past the limit", jump * 1e3, found.len());
            assert_eq!(!found.is_empty(), fails, "jump {jump}");
        }
    }

    #[test]
    fn the_ebufn_1_step_fails() {
        println!("continuity: ebufn_1 1 to Z at 1.80 V, 25 C, 5 %: 53.3 ps at 0.15 ns, 39.9 ps at 0.17 ns");
        // Lay the two measured values on a gently falling trend through them.
        let slews = sweep(20);
        let at = slews.iter().position(|&slew| slew > 0.16).unwrap();
        assert!((slews[at - 1] - 0.15).abs() < 0.01 && (slews[at] - 0.17).abs() < 0.01, "{:?}", &slews[at - 1..=at]);
        let values: Vec<f64> = (0..slews.len())
            .map(|k| if k < at { 0.0533 + 0.0002 * (at - 1 - k) as f64 } else { 0.0399 - 0.0002 * (k - at) as f64 })
            .collect();
        let found = departures(&slews, &values, &half_write_bound()).unwrap();
        for point in &found {
            println!(
                "  slew {:.4} ns: departure {:.2} ps over {:.2} ps",
                point.slew,
                point.departure * 1e3,
                point.allowed * 1e3
            );
        }
        let step = found.iter().find(|point| point.index == at).expect("the step is found");
        // The step of -13.4 ps less its neighbours' mean of -0.2 ps
        assert!((step.departure - (0.0399 - 0.0533 + 0.0002)).abs() < 1e-9, "{}", step.departure);
    }

    #[test]
    fn a_jump_at_slow_slews_among_large_steps_fails() {
        println!("continuity: steps of 4 ps at slow slews, one of them 2 ps longer");
        // A jump of 2 ps among steps of 4 ps is no larger than its neighbours, yet it leaves the trend.
        let slews = sweep(20);
        let mut values: Vec<f64> = (0..slews.len()).map(|k| -0.060 + 0.004 * k as f64).collect();
        for value in &mut values[38..] {
            *value += 0.002;
        }
        let found = departures(&slews, &values, &half_write_bound()).unwrap();
        println!("  {} points past the limit, the first at index {}", found.len(), found[0].index);
        assert_eq!(found[0].index, 38);
        assert!((found[0].departure - 0.002).abs() < 1e-12);

        // without the jump the straight trend passes
        let straight: Vec<f64> = (0..slews.len()).map(|k| -0.060 + 0.004 * k as f64).collect();
        assert!(departures(&slews, &straight, &half_write_bound()).unwrap().is_empty());
    }

    #[test]
    fn smooth_curvature_passes() {
        println!("continuity: delays that bend smoothly with slew, from 20 ps to 250 ps and through zero");
        let slews = sweep(20);
        let bound = half_write_bound();

        // a delay that rises as the square root of the slew
        let root: Vec<f64> = slews.iter().map(|slew| 0.020 + 0.190 * slew.sqrt()).collect();
        assert!(departures(&slews, &root, &bound).unwrap().is_empty());

        // a delay that bends down through zero at slow slews, as the shipped 1 to Z values do
        let bending: Vec<f64> = slews.iter().map(|slew| 0.030 + 0.020 * slew.ln() - 0.030 * slew * slew).collect();
        let found = departures(&slews, &bending, &bound).unwrap();
        assert!(found.is_empty(), "{found:?}");
    }

    #[test]
    fn a_failed_run_fails_the_sweep() {
        println!("continuity: a value that is not a number, a missing value and a short sweep are refused");
        let slews = sweep(20);
        let bound = half_write_bound();
        let mut values = vec![0.020; slews.len()];
        values[10] = f64::NAN;
        let result = departures(&slews, &values, &bound);
        println!("  {}", result.as_ref().unwrap_err());
        assert!(result.is_err());
        values[10] = f64::INFINITY;
        assert!(departures(&slews, &values, &bound).is_err());
        assert!(departures(&slews, &vec![0.020; slews.len() - 1], &bound).is_err());
        assert!(departures(&slews[..3], &[0.02, 0.02, 0.02], &bound).is_err());
        let mut falling = slews.clone();
        falling.swap(3, 4);
        assert!(departures(&falling, &vec![0.020; slews.len()], &bound).is_err());
    }
}
