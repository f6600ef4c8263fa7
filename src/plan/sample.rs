// Sample, selection and acceptance points

use super::arcs::{Arc, ArcKey};
use crate::condition::Condition;
use crate::config::{Config, FIXED_POINTS};
use crate::rng::Rng;
use anyhow::{bail, ensure, Result};

/// Seed offset of an arc, so that arcs draw their own points
pub fn arc_seed(cell: &str, arc: &ArcKey) -> u64 {
    // hash the names with FNV-1a
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in cell.bytes().chain([b'/']).chain(arc.name().bytes()) {
        hash ^= u64::from(byte);
        hash = hash.wrapping_mul(0x0100_0000_01b3);
    }
    hash
}

/// Which set a condition belongs to
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Set {
    Grid,
    Drawn,
    Selection,
    Acceptance,
}

impl Set {
    pub fn name(self) -> &'static str {
        match self {
            Set::Grid => "grid",
            Set::Drawn => "drawn",
            Set::Selection => "selection",
            Set::Acceptance => "acceptance",
        }
    }

    pub fn is_sample(self) -> bool {
        matches!(self, Set::Grid | Set::Drawn)
    }
}

fn log_uniform(rng: &mut Rng, low: f64, high: f64) -> f64 {
    (low.ln() + rng.uniform() * (high.ln() - low.ln())).exp()
}

/// Draw in log space with the arcsine density. It places more points near the ends of the range,
/// where a polynomial fit is least certain.
fn log_arcsine(rng: &mut Rng, low: f64, high: f64) -> f64 {
    let fraction = 0.5 * (1.0 - (std::f64::consts::PI * rng.uniform()).cos());
    (low.ln() + fraction * (high.ln() - low.ln())).exp()
}

fn span(values: &[f64]) -> Result<(f64, f64)> {
    let low = values.iter().cloned().fold(f64::INFINITY, f64::min);
    let high = values.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    ensure!(low > 0.0 && high > low, "grid {values:?} is not a positive range");
    Ok((low, high))
}

/// Sample of one arc. It holds the shipped grid at every written corner and at the four corners of
/// the supply and temperature range, and drawn points at each sample condition.
pub fn sample(config: &Config, arc: &Arc, seed_offset: u64) -> Result<Vec<(Set, Condition)>> {
    // list the grid corners
    let mut conditions = Vec::new();
    let mut corners: Vec<(f64, f64)> =
        config.corner.iter().map(|corner| (corner.voltage, corner.temperature)).collect();
    for supply in config.range.supply {
        for temperature in config.range.temperature {
            if !corners.contains(&(supply, temperature)) {
                corners.push((supply, temperature));
            }
        }
    }

    // place the grid at corners
    for &(supply, temperature) in &corners {
        for &slew in &arc.slews {
            for &load in &arc.loads {
                conditions.push((Set::Grid, Condition { supply, temperature, slew, load }));
            }
        }
    }

    // Place the four corners of the slew and load plane at every sample condition, because a fit
    // would otherwise extrapolate there. The other points are drawn afresh at each condition.
    let (slew_low, slew_high) = span(&arc.slews)?;
    let (load_low, load_high) = span(&arc.loads)?;
    let corners = [(slew_low, load_low), (slew_low, load_high), (slew_high, load_low), (slew_high, load_high)];
    let mut stream = 0u64;
    for &supply in &config.sample.supplies {
        for &temperature in &config.sample.temperatures {
            // seed a stream per condition
            stream += 1;
            let mut rng = Rng::new(config.sample.seed ^ seed_offset ^ stream.wrapping_mul(0x9e37_79b9_7f4a_7c15));
            let mut pairs = corners.to_vec();

            // Draw the interior points. The corners and edge points take eight.
            let interior = config.sample.drawn_per_condition.saturating_sub(FIXED_POINTS);
            for _ in 0..interior {
                pairs.push((log_arcsine(&mut rng, slew_low, slew_high), log_arcsine(&mut rng, load_low, load_high)));
            }

            // draw a point per edge
            let mut edges = Rng::new(config.sample.seed ^ seed_offset ^ stream.wrapping_mul(0xd1b5_4a32_d192_ed03));
            pairs.push((slew_low, log_arcsine(&mut edges, load_low, load_high)));
            pairs.push((slew_high, log_arcsine(&mut edges, load_low, load_high)));
            pairs.push((log_arcsine(&mut edges, slew_low, slew_high), load_low));
            pairs.push((log_arcsine(&mut edges, slew_low, slew_high), load_high));

            // draw the dense points
            let dense = &config.sample.dense;
            if dense.supplies.contains(&supply) && dense.temperatures.contains(&temperature) {
                let slow_low = (slew_high.ln() - dense.slew_fraction * (slew_high / slew_low).ln()).exp();
                let mut slow = Rng::new(config.sample.seed ^ seed_offset ^ stream.wrapping_mul(0x94d0_49bb_1331_11eb));
                for _ in 0..dense.per_condition {
                    pairs.push((
                        log_uniform(&mut slow, slow_low, slew_high),
                        log_arcsine(&mut slow, load_low, load_high),
                    ));
                }
            }

            // add each new point once
            for (slew, load) in pairs {
                let condition = Condition { supply, temperature, slew, load };
                if !conditions.iter().any(|(_, other): &(Set, Condition)| other == &condition) {
                    conditions.push((Set::Drawn, condition));
                }
            }
        }
    }
    Ok(conditions)
}

/// Points drawn over the fitted range by a seed, the first `face_points` of them
/// with one input at an end of its range
pub fn unseen(config: &Config, arc: &Arc, set: Set, seed_offset: u64) -> Result<Vec<(Set, Condition)>> {
    // pick the set's seed
    let seed = match set {
        Set::Selection => config.unseen.selection_seed,
        Set::Acceptance => config.unseen.acceptance_seed,
        other => bail!("{} is not a set of unseen points", other.name()),
    };

    // take the ranges
    let (slew_low, slew_high) = span(&arc.slews)?;
    let (load_low, load_high) = span(&arc.loads)?;
    let [supply_low, supply_high] = config.range.supply;
    let [temperature_low, temperature_high] = config.range.temperature;

    // draw each point
    let mut rng = Rng::new(seed ^ seed_offset);
    let mut points = Vec::new();
    for index in 0..config.unseen.points {
        let mut condition = Condition {
            supply: supply_low + rng.uniform() * (supply_high - supply_low),
            temperature: temperature_low + rng.uniform() * (temperature_high - temperature_low),
            slew: log_uniform(&mut rng, slew_low, slew_high),
            load: log_uniform(&mut rng, load_low, load_high),
        };

        // put one input at an end
        if index < config.unseen.face_points {
            let high = index % 2 == 1;
            match (index / 2) % 4 {
                0 => condition.supply = if high { supply_high } else { supply_low },
                1 => condition.temperature = if high { temperature_high } else { temperature_low },
                2 => condition.slew = if high { slew_high } else { slew_low },
                _ => condition.load = if high { load_high } else { load_low },
            }
        }
        points.push((set, condition));
    }
    Ok(points)
}

/// Refuse unseen points that coincide with a sample point
pub fn check_apart(sample: &[(Set, Condition)], unseen: &[(Set, Condition)]) -> Result<()> {
    for (_, point) in unseen {
        for (_, known) in sample {
            let close = (point.supply - known.supply).abs() < 1e-9
                && (point.temperature - known.temperature).abs() < 1e-9
                && (point.slew / known.slew - 1.0).abs() < 1e-9
                && (point.load / known.load - 1.0).abs() < 1e-9;
            ensure!(!close, "unseen point {point:?} lies in the sample");
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{TimingSense, TimingType};
    use crate::plan::arcs::{BenchKind, States};

    fn arc() -> Arc {
        Arc {
            key: ArcKey {
                related: "A".into(),
                output: "Z".into(),
                timing_type: TimingType::Combinational,
                sense: TimingSense::PositiveUnate,
            },
            bench: BenchKind::Arc,
            when: None,
            states: vec![States::Data(Vec::new())],
            output_follows: true,
            enabled_level: None,
            criteria: Default::default(),
            slews: vec![0.01, 0.1, 1.5],
            loads: vec![0.0005, 0.005, 0.07],
        }
    }

    #[test]
    fn sample_holds_grids_plane_corners_and_edges() {
        println!("sample: grids, plane corners and edges at every condition");
        let config = Config::embedded().unwrap();
        let points = sample(&config, &arc(), 7).unwrap();
        // count the grid points
        let grid = points.iter().filter(|(set, _)| *set == Set::Grid).count();
        assert_eq!(grid, 9 * 5, "a 3 x 3 grid at the written corner and the four range corners");

        // check each sample condition
        for &supply in &config.sample.supplies {
            for &temperature in &config.sample.temperatures {
                let here: Vec<&Condition> = points
                    .iter()
                    .map(|(_, condition)| condition)
                    .filter(|condition| condition.supply == supply && condition.temperature == temperature)
                    .collect();
                // find the plane corners
                for (slew, load) in [(0.01, 0.0005), (0.01, 0.07), (1.5, 0.0005), (1.5, 0.07)] {
                    assert!(
                        here.iter().any(|c| c.slew == slew && c.load == load),
                        "corner at {supply} V {temperature} C"
                    );
                }

                // find the edge points
                let on_edge =
                    |c: &&&Condition| (c.slew == 0.01 || c.slew == 1.5) != (c.load == 0.0005 || c.load == 0.07);
                assert!(here.iter().filter(on_edge).count() >= 4, "edge points at {supply} V {temperature} C");
                assert!(here.len() >= config.sample.drawn_per_condition);
            }
        }

        // repeat with the same seed
        assert_eq!(points, sample(&config, &arc(), 7).unwrap());
    }

    #[test]
    fn dense_points_add_slow_slews_at_their_conditions_only() {
        println!("sample: dense points at the hot, high-supply conditions, slews in the slow part");
        let config = Config::embedded().unwrap();
        let dense = &config.sample.dense;
        let points = sample(&config, &arc(), 7).unwrap();
        let slow_low = (1.5f64.ln() - dense.slew_fraction * (1.5f64 / 0.01).ln()).exp();

        // count the drawn points at each condition
        let grid_corners = [(1.8, 25.0), (1.6, -25.0), (1.6, 100.0), (1.95, -25.0), (1.95, 100.0)];
        for &supply in &config.sample.supplies {
            for &temperature in &config.sample.temperatures {
                let drawn: Vec<&Condition> = points
                    .iter()
                    .filter(|(set, c)| *set == Set::Drawn && c.supply == supply && c.temperature == temperature)
                    .map(|(_, condition)| condition)
                    .collect();
                let is_dense = dense.supplies.contains(&supply) && dense.temperatures.contains(&temperature);

                // The plane corners repeat grid points where a grid is placed.
                let repeated = if grid_corners.contains(&(supply, temperature)) { 4 } else { 0 };
                let expected =
                    config.sample.drawn_per_condition + if is_dense { dense.per_condition } else { 0 } - repeated;
                println!("  {supply} V {temperature} C: {} drawn points, {expected} expected", drawn.len());
                assert_eq!(drawn.len(), expected, "drawn points at {supply} V {temperature} C");

                // count the slow points
                let slow = drawn.iter().filter(|c| c.slew >= slow_low * (1.0 - 1e-12)).count();
                if is_dense {
                    assert!(slow >= dense.per_condition, "{slow} slow points at {supply} V {temperature} C");
                }
            }
        }

        // keep every point in range
        for (_, condition) in &points {
            assert!((1.6..=1.95).contains(&condition.supply) && (-25.0..=100.0).contains(&condition.temperature));
            assert!(
                (0.01..=1.5).contains(&condition.slew) && (0.0005..=0.07).contains(&condition.load),
                "{condition:?}"
            );
        }

        // drop the dense points
        let mut sparse = config.clone();
        sparse.sample.dense.per_condition = 0;
        let fewer = sample(&sparse, &arc(), 7).unwrap();
        assert_eq!(points.len() - fewer.len(), dense.supplies.len() * dense.temperatures.len() * dense.per_condition);
        assert!(fewer.iter().all(|point| points.contains(point)), "the other points stay where they were");
    }

    #[test]
    fn unseen_sets_have_faces_and_their_own_seeds() {
        println!("unseen points: 48, 16 on faces, two seeds");
        let config = Config::embedded().unwrap();
        // draw both sets
        let selection = unseen(&config, &arc(), Set::Selection, 3).unwrap();
        let acceptance = unseen(&config, &arc(), Set::Acceptance, 3).unwrap();
        assert_eq!(selection.len(), config.unseen.points);
        assert_ne!(selection, acceptance);

        // count the points on faces
        let [low, high] = config.range.supply;
        let [cold, hot] = config.range.temperature;
        let faces = |points: &[(Set, Condition)]| {
            points
                .iter()
                .filter(|(_, c)| {
                    c.supply == low
                        || c.supply == high
                        || c.temperature == cold
                        || c.temperature == hot
                        || c.slew == 0.01
                        || c.slew == 1.5
                        || c.load == 0.0005
                        || c.load == 0.07
                })
                .count()
        };
        assert_eq!(faces(&selection), config.unseen.face_points);
        assert_eq!(faces(&acceptance), config.unseen.face_points);

        // refuse a sample set
        assert!(unseen(&config, &arc(), Set::Grid, 3).is_err());
    }

    #[test]
    fn unseen_point_in_the_sample_is_refused() {
        println!("unseen points apart from the sample");
        let config = Config::embedded().unwrap();
        let known = sample(&config, &arc(), 7).unwrap();
        let fresh = unseen(&config, &arc(), Set::Acceptance, 7).unwrap();
        assert!(check_apart(&known, &fresh).is_ok());

        // copy a sample point in
        let mut copied = fresh.clone();
        copied.push((Set::Acceptance, known[100].1.clone()));
        assert!(check_apart(&known, &copied).is_err());
    }
}
