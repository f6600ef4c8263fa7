// Sample, selection and acceptance points

use super::arcs::{Arc, ArcKey};
use crate::condition::Condition;
use crate::config::{Config, Dense, FIXED_POINTS};
use crate::rng::Rng;
use anyhow::{bail, ensure, Result};
use std::collections::HashSet;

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

/// Ends of the shares `shares` of the log range from `low` to `high`. A share of 0 or 1 gives the
/// end itself, so that a region over a whole range draws exactly as the range does.
fn part(shares: [f64; 2], low: f64, high: f64) -> (f64, f64) {
    let end = |share: f64| match share {
        0.0 => low,
        1.0 => high,
        _ => (high.ln() - (1.0 - share) * (high / low).ln()).exp(),
    };
    (end(shares[0]), end(shares[1]))
}

/// Whether a dense region takes the arc of a cell
pub fn applies(dense: &Dense, cell: &str, arc: &Arc) -> bool {
    let taken = dense.cells.is_empty() || dense.cells.iter().any(|name| name == cell);
    let named = dense.arcs.is_empty() || dense.arcs.contains(&arc.key.name());
    taken && named
}

/// Supplies and temperatures of the shipped grid: every written corner and the four corners of the
/// supply and temperature range
fn grid_corners(config: &Config) -> Vec<(f64, f64)> {
    let mut corners: Vec<(f64, f64)> =
        config.corner.iter().map(|corner| (corner.voltage, corner.temperature)).collect();
    for supply in config.range.supply {
        for temperature in config.range.temperature {
            if !corners.contains(&(supply, temperature)) {
                corners.push((supply, temperature));
            }
        }
    }
    corners
}

/// Points that `sample` and the selection points of `unseen` draw for an arc, counted before any
/// is drawn. Points that fall together are counted once each, so the count can only exceed the
/// points drawn.
pub fn planned_points(config: &Config, cell: &str, arc: &Arc) -> usize {
    let grid = grid_corners(config).len() * arc.slews.len() * arc.loads.len();
    let mut drawn = 0;
    for supply in &config.sample.supplies {
        for temperature in &config.sample.temperatures {
            drawn += config.sample.drawn_per_condition.max(FIXED_POINTS);
            for dense in &config.sample.dense {
                let here = dense.supplies.contains(supply) && dense.temperatures.contains(temperature);
                if here && applies(dense, cell, arc) {
                    drawn += dense.per_condition;
                }
            }
        }
    }
    grid + drawn + config.unseen.points
}

/// A condition as a key that is equal where the condition is. Adding zero turns -0 into 0.
fn bits(condition: &Condition) -> [u64; 4] {
    [condition.supply, condition.temperature, condition.slew, condition.load].map(|value| (value + 0.0).to_bits())
}

/// Sample of one arc. It holds the shipped grid at every written corner and at the four corners of
/// the supply and temperature range, and drawn points at each sample condition.
pub fn sample(config: &Config, cell: &str, arc: &Arc, seed_offset: u64) -> Result<Vec<(Set, Condition)>> {
    // place the grid at corners
    let mut conditions = Vec::new();
    let corners = grid_corners(config);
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
    let mut seen: HashSet<[u64; 4]> = conditions.iter().map(|(_, condition)| bits(condition)).collect();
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

            // draw the dense points of each region here
            for (index, dense) in config.sample.dense.iter().enumerate() {
                let here = dense.supplies.contains(&supply) && dense.temperatures.contains(&temperature);
                if !(here && applies(dense, cell, arc)) {
                    continue;
                }

                // The first region keeps the stream of the single region that came before the list,
                // so that its points stay exactly where they were.
                let region = (index as u64).wrapping_mul(0xbf58_476d_1ce4_e5b9);
                let mut rng =
                    Rng::new(config.sample.seed ^ seed_offset ^ stream.wrapping_mul(0x94d0_49bb_1331_11eb) ^ region);
                let (slews, loads) =
                    (part(dense.slew_part, slew_low, slew_high), part(dense.load_part, load_low, load_high));
                for _ in 0..dense.per_condition {
                    pairs.push((log_uniform(&mut rng, slews.0, slews.1), log_arcsine(&mut rng, loads.0, loads.1)));
                }
            }

            // add each new point once
            for (slew, load) in pairs {
                let condition = Condition { supply, temperature, slew, load };
                if seen.insert(bits(&condition)) {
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
        let points = sample(&config, "sky130_fd_sc_hd__ebufn_1", &arc(), 7).unwrap();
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
        assert_eq!(points, sample(&config, "sky130_fd_sc_hd__ebufn_1", &arc(), 7).unwrap());
    }

    #[test]
    fn dense_points_add_slow_slews_at_their_conditions_only() {
        println!("sample: dense points at the hot, high-supply conditions, slews in the slow part");
        let config = Config::embedded().unwrap();
        let dense = &config.sample.dense[0];
        let points = sample(&config, "sky130_fd_sc_hd__ebufn_1", &arc(), 7).unwrap();
        let slow_low = (1.5f64.ln() - (1.0 - dense.slew_part[0]) * (1.5f64 / 0.01).ln()).exp();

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
        sparse.sample.dense[0].per_condition = 0;
        let fewer = sample(&sparse, "sky130_fd_sc_hd__ebufn_1", &arc(), 7).unwrap();
        assert_eq!(points.len() - fewer.len(), dense.supplies.len() * dense.temperatures.len() * dense.per_condition);
        assert!(fewer.iter().all(|point| points.contains(point)), "the other points stay where they were");
    }

    /// Dense points as the single [sample.dense] table drew them before regions were listed
    fn single_table_points(config: &Config, seed_offset: u64, fraction: f64, count: usize) -> Vec<Condition> {
        let mut points = Vec::new();
        let mut stream = 0u64;
        for &supply in &config.sample.supplies {
            for &temperature in &config.sample.temperatures {
                stream += 1;
                if !([1.90, 1.95].contains(&supply) && [75.0, 100.0].contains(&temperature)) {
                    continue;
                }
                let slow_low = (1.5f64.ln() - fraction * (1.5f64 / 0.01).ln()).exp();
                let mut slow = Rng::new(config.sample.seed ^ seed_offset ^ stream.wrapping_mul(0x94d0_49bb_1331_11eb));
                for _ in 0..count {
                    let slew = log_uniform(&mut slow, slow_low, 1.5);
                    let load = log_arcsine(&mut slow, 0.0005, 0.07);
                    points.push(Condition { supply, temperature, slew, load });
                }
            }
        }
        points
    }

    fn with_region(config: &Config, text: &str) -> Config {
        let mut edited = config.clone();
        edited.sample.dense.push(toml::from_str(text).unwrap());
        edited
    }

    const REGION: &str = "supplies = [1.95]\ntemperatures = [100.0]\nper_condition = 5\n\
                          slew_part = [0.2, 0.6]\nload_part = [0.0, 0.25]\n\
                          cells = [\"sky130_fd_sc_hd__einvp_2\"]\narcs = [\"A_Z_combinational_positive_unate\"]";

    #[test]
    fn first_region_keeps_the_points_of_the_single_table() {
        println!("sample: the first dense region draws exactly the points of the single dense table");
        let config = Config::embedded().unwrap();
        let seed = arc_seed("sky130_fd_sc_hd__einvp_2", &arc().key);
        let expected = single_table_points(&config, seed, 0.5, 12);
        let drawn: Vec<Condition> = sample(&config, "sky130_fd_sc_hd__einvp_2", &arc(), seed).unwrap().into_iter().map(|(_, c)| c).collect();
        assert_eq!(expected.len(), 48);
        for point in &expected {
            assert!(drawn.contains(point), "{point:?} is no longer drawn");
        }

        // add a second region
        let more = with_region(&config, REGION);
        let grown: Vec<Condition> = sample(&more, "sky130_fd_sc_hd__einvp_2", &arc(), seed).unwrap().into_iter().map(|(_, c)| c).collect();
        assert_eq!(grown.len(), drawn.len() + 5);
        assert!(drawn.iter().all(|point| grown.contains(point)), "the first region's points stay");
    }

    #[test]
    fn region_points_lie_in_their_part_and_repeat_from_the_sample_seed() {
        println!("sample: a second region draws in its part, for its cell and arc only, from the sample seed");
        let config = Config::embedded().unwrap();
        let more = with_region(&config, REGION);
        let seed = arc_seed("sky130_fd_sc_hd__einvp_2", &arc().key);
        let before = sample(&config, "sky130_fd_sc_hd__einvp_2", &arc(), seed).unwrap();
        let after = sample(&more, "sky130_fd_sc_hd__einvp_2", &arc(), seed).unwrap();
        let added: Vec<&Condition> =
            after.iter().filter(|point| !before.contains(point)).map(|(_, condition)| condition).collect();

        // check the part of the plane
        let slews =
            ((1.5f64.ln() - 0.8 * (1.5f64 / 0.01).ln()).exp(), (1.5f64.ln() - 0.4 * (1.5f64 / 0.01).ln()).exp());
        let load_high = (0.07f64.ln() - 0.75 * (0.07f64 / 0.0005).ln()).exp();
        println!("  slews {:.4} ns to {:.4} ns, loads 0.0005 pF to {load_high:.6} pF", slews.0, slews.1);
        assert_eq!(added.len(), 5);
        for point in &added {
            println!("  {point}");
            assert!(point.supply == 1.95 && point.temperature == 100.0);
            assert!(point.slew >= slews.0 && point.slew <= slews.1, "{point:?}");
            assert!(point.load >= 0.0005 && point.load <= load_high, "{point:?}");
        }

        // repeat from the same seeds
        assert_eq!(after, sample(&more, "sky130_fd_sc_hd__einvp_2", &arc(), seed).unwrap());
        let mut accepted = more.clone();
        accepted.unseen.acceptance_seed += 1;
        accepted.unseen.selection_seed += 1;
        assert_eq!(after, sample(&accepted, "sky130_fd_sc_hd__einvp_2", &arc(), seed).unwrap(), "the unseen seeds move no sample point");
        let mut reseeded = more.clone();
        reseeded.sample.seed += 1;
        let moved = sample(&reseeded, "sky130_fd_sc_hd__einvp_2", &arc(), seed).unwrap();
        assert!(added.iter().all(|point| !moved.iter().any(|(_, other)| other == *point)));

        // leave other cells and arcs alone
        let other_cell = arc_seed("sky130_fd_sc_hd__einvn_4", &arc().key);
        assert_eq!(sample(&config, "sky130_fd_sc_hd__einvn_4", &arc(), other_cell).unwrap(), sample(&more, "sky130_fd_sc_hd__einvn_4", &arc(), other_cell).unwrap());
        let mut other_arc = arc();
        other_arc.key.related = "TE".into();
        let other = arc_seed("sky130_fd_sc_hd__einvp_2", &other_arc.key);
        assert_eq!(sample(&config, "sky130_fd_sc_hd__einvp_2", &other_arc, other).unwrap(), sample(&more, "sky130_fd_sc_hd__einvp_2", &other_arc, other).unwrap());
    }

    #[test]
    fn regions_apply_by_cell_and_arc() {
        println!("dense regions: empty lists take every cell and arc, named lists only theirs");
        let config = with_region(&Config::embedded().unwrap(), REGION);
        let (first, second) = (&config.sample.dense[0], config.sample.dense.last().unwrap());
        for cell in ["sky130_fd_sc_hd__einvp_2", "sky130_fd_sc_hd__einvn_4"] {
            assert!(applies(first, cell, &arc()));
        }
        assert!(applies(second, "sky130_fd_sc_hd__einvp_2", &arc()));
        assert!(!applies(second, "sky130_fd_sc_hd__einvn_4", &arc()));
        let mut negative = arc();
        negative.key.sense = TimingSense::NegativeUnate;
        assert!(!applies(second, "sky130_fd_sc_hd__einvp_2", &negative));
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
        let known = sample(&config, "sky130_fd_sc_hd__ebufn_1", &arc(), 7).unwrap();
        let fresh = unseen(&config, &arc(), Set::Acceptance, 7).unwrap();
        assert!(check_apart(&known, &fresh).is_ok());

        // copy a sample point in
        let mut copied = fresh.clone();
        copied.push((Set::Acceptance, known[100].1.clone()));
        assert!(check_apart(&known, &copied).is_err());
    }
}
