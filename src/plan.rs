// Arcs, side states and sample points

use crate::config::Config;
use crate::deck::{BenchKind, Condition, SideState};
use crate::function::Expr;
use crate::liberty::{Cell, Direction, TimingSense, TimingType};
use crate::rng::Rng;
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    Rise,
    Fall,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Quantity {
    Delay,
    Slew,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

impl Quantity {
    pub fn name(self) -> &'static str {
        match self {
            Quantity::Delay => "delay",
            Quantity::Slew => "slew",
        }
    }

    /// Liberty table of an edge
    pub fn table(self, edge: Edge) -> &'static str {
        match (self, edge) {
            (Quantity::Delay, Edge::Rise) => "cell_rise",
            (Quantity::Delay, Edge::Fall) => "cell_fall",
            (Quantity::Slew, Edge::Rise) => "rise_transition",
            (Quantity::Slew, Edge::Fall) => "fall_transition",
        }
    }
}

pub const TARGETS: [(Edge, Quantity); 4] = [
    (Edge::Rise, Quantity::Delay),
    (Edge::Rise, Quantity::Slew),
    (Edge::Fall, Quantity::Delay),
    (Edge::Fall, Quantity::Slew),
];

/// An arc: related pin, output, timing type and timing sense. The sense is
/// part of the key because mux2_4 has two S to X groups.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct ArcKey {
    pub related: String,
    pub output: String,
    pub timing_type: TimingType,
    pub sense: TimingSense,
}

impl ArcKey {
    pub fn name(&self) -> String {
        format!(
            "{}_{}_{}_{}",
            self.related,
            self.output,
            self.timing_type.liberty_name(),
            self.sense.liberty_name()
        )
    }

    pub fn target_name(&self, edge: Edge, quantity: Quantity) -> String {
        format!("{}_{}_{}", self.name(), edge.name(), quantity.name())
    }
}

/// Input levels of one run of an arc: a side state for a data arc, and the
/// data states before the rising and the falling output for an enable arc
#[derive(Debug, Clone, PartialEq)]
pub enum States {
    Data(SideState),
    Enable { rise: SideState, fall: SideState },
}

#[derive(Debug, Clone)]
pub struct Arc {
    pub key: ArcKey,
    pub bench: BenchKind,
    pub when: Option<String>,
    pub states: Vec<States>,
    /// Positive unate data arc: the output rises on the rising input
    pub output_follows: bool,
    /// Level of the enable pin that turns the driver on (enable arcs)
    pub enabled_level: Option<bool>,
    /// Shipped index_1 (slews)
    pub slews: Vec<f64>,
    /// External loads of the sample grid: the shipped index_2 of a
    /// combinational output, the shipped power-table index_2 of a tri-state one
    pub loads: Vec<f64>,
}

impl Arc {
    /// Values of one run (two edges, delay and slew each) by edge
    pub fn split(&self, values: &[f64]) -> Result<BTreeMap<(Edge, Quantity), f64>> {
        ensure!(values.len() == 4, "a run of arc {} gave {} values, not 4", self.key.name(), values.len());
        let first = match self.bench {
            BenchKind::Enable => Edge::Rise,
            _ if self.output_follows => Edge::Rise,
            _ => Edge::Fall,
        };
        let second = if first == Edge::Rise { Edge::Fall } else { Edge::Rise };
        Ok(BTreeMap::from([
            ((first, Quantity::Delay), values[0]),
            ((first, Quantity::Slew), values[1]),
            ((second, Quantity::Delay), values[2]),
            ((second, Quantity::Slew), values[3]),
        ]))
    }
}

#[derive(Debug, Clone)]
pub struct CellPlan {
    pub cell: Cell,
    pub inputs: Vec<String>,
    /// Output pins and their three_state expression, if any
    pub outputs: Vec<(String, Option<String>)>,
    pub arcs: Vec<Arc>,
    /// Arcs of the shipped cell that this build does not make, with the reason
    pub left_out: Vec<(ArcKey, String)>,
}

impl CellPlan {
    pub fn is_tristate(&self, output: &str) -> bool {
        self.outputs.iter().any(|(name, three_state)| name == output && three_state.is_some())
    }
}

fn assignments(pins: &[String]) -> Vec<SideState> {
    (0..1usize << pins.len())
        .map(|bits| pins.iter().enumerate().map(|(k, pin)| (pin.clone(), bits >> k & 1 == 1)).collect())
        .collect()
}

fn evaluate(expression: &Expr, state: &SideState, extra: &[(&str, bool)]) -> Result<bool> {
    expression.eval(&|name: &str| {
        extra
            .iter()
            .find(|(pin, _)| *pin == name)
            .map(|(_, level)| *level)
            .or_else(|| state.iter().find(|(pin, _)| pin == name).map(|(_, level)| *level))
    })
}

/// Arcs of a shipped cell, with the side states that sensitise each
pub fn plan_cell(cell: &Cell) -> Result<CellPlan> {
    let inputs: Vec<String> =
        cell.pins.iter().filter(|pin| pin.direction == Direction::Input).map(|pin| pin.name.clone()).collect();
    let mut outputs = Vec::new();
    let mut arcs = Vec::new();
    let mut left_out = Vec::new();
    for pin in cell.pins.iter().filter(|pin| matches!(pin.direction, Direction::Output | Direction::Inout)) {
        outputs.push((pin.name.clone(), pin.three_state.clone()));
        let function = Expr::parse(pin.function.as_deref().with_context(|| {
            format!("{} pin {} has no function", cell.name, pin.name)
        })?)
        .with_context(|| format!("function of {} pin {}", cell.name, pin.name))?;
        let three_state = pin.three_state.as_deref().map(Expr::parse).transpose()?;

        for group in &pin.timing {
            let key = ArcKey {
                related: group.related_pin.clone(),
                output: pin.name.clone(),
                timing_type: group.timing_type,
                sense: group.timing_sense,
            };
            ensure!(
                inputs.contains(&key.related),
                "{} arc {} names a related pin that is not an input",
                cell.name,
                key.name()
            );
            let table = group
                .tables
                .get("cell_rise")
                .with_context(|| format!("{} arc {} has no cell_rise table", cell.name, key.name()))?;
            let slews = table.index_1.clone();
            let loads = if three_state.is_some() {
                pin.power_index_2.clone().with_context(|| {
                    format!("{} pin {} has no power table to give its external loads", cell.name, pin.name)
                })?
            } else {
                table.index_2.clone()
            };
            ensure!(slews.len() >= 2 && loads.len() >= 2, "{} arc {} has a grid under 2 x 2", cell.name, key.name());
            let when = group.when.as_deref().map(Expr::parse).transpose()?;
            let others: Vec<String> = inputs.iter().filter(|pin| **pin != key.related).cloned().collect();

            match group.timing_type {
                TimingType::Combinational => {
                    let positive = match group.timing_sense {
                        TimingSense::PositiveUnate => true,
                        TimingSense::NegativeUnate => false,
                        TimingSense::NonUnate => {
                            left_out.push((key, "non_unate arcs are not built".to_string()));
                            continue;
                        }
                    };
                    let mut states = Vec::new();
                    for state in assignments(&others) {
                        let related = key.related.as_str();
                        if let Some(three_state) = &three_state {
                            if evaluate(three_state, &state, &[(related, false)])?
                                || evaluate(three_state, &state, &[(related, true)])?
                            {
                                continue;
                            }
                        }
                        if let Some(when) = &when {
                            if !evaluate(when, &state, &[])? {
                                continue;
                            }
                        }
                        let low = evaluate(&function, &state, &[(related, false)])?;
                        let high = evaluate(&function, &state, &[(related, true)])?;
                        if low != high && high == positive {
                            states.push(States::Data(state));
                        }
                    }
                    ensure!(!states.is_empty(), "{} arc {}: no side state sensitises it", cell.name, key.name());
                    arcs.push(Arc {
                        key,
                        bench: BenchKind::Arc,
                        when: group.when.clone(),
                        states,
                        output_follows: positive,
                        enabled_level: None,
                        slews,
                        loads,
                    });
                }
                TimingType::ThreeStateEnable => {
                    let three_state = three_state.as_ref().with_context(|| {
                        format!("{} arc {} is an enable arc on a pin without three_state", cell.name, key.name())
                    })?;
                    let variables = three_state.variables();
                    ensure!(
                        variables.len() == 1 && variables.contains(&key.related),
                        "{} pin {}: three_state must depend on {} alone",
                        cell.name,
                        pin.name,
                        key.related
                    );
                    let related = key.related.as_str();
                    let enabled_level = !evaluate(three_state, &Vec::new(), &[(related, true)])?;
                    ensure!(
                        evaluate(three_state, &Vec::new(), &[(related, !enabled_level)])?,
                        "{} pin {}: three_state does not turn the driver off",
                        cell.name,
                        pin.name
                    );

                    // the enabling edge must agree with the shipped sense
                    let sense_fits = match group.timing_sense {
                        TimingSense::PositiveUnate => enabled_level,
                        TimingSense::NegativeUnate => !enabled_level,
                        TimingSense::NonUnate => false,
                    };
                    ensure!(
                        sense_fits,
                        "{} arc {}: the timing sense disagrees with three_state {}",
                        cell.name,
                        key.name(),
                        pin.three_state.as_deref().unwrap_or("")
                    );
                    let mut rise = Vec::new();
                    let mut fall = Vec::new();
                    for state in assignments(&others) {
                        if evaluate(&function, &state, &[])? {
                            rise.push(state);
                        } else {
                            fall.push(state);
                        }
                    }
                    ensure!(
                        !rise.is_empty() && !fall.is_empty(),
                        "{} arc {}: the data inputs cannot set both output levels",
                        cell.name,
                        key.name()
                    );
                    let count = rise.len().max(fall.len());
                    let states = (0..count)
                        .map(|k| States::Enable {
                            rise: rise[k % rise.len()].clone(),
                            fall: fall[k % fall.len()].clone(),
                        })
                        .collect();
                    arcs.push(Arc {
                        key,
                        bench: BenchKind::Enable,
                        when: group.when.clone(),
                        states,
                        output_follows: true,
                        enabled_level: Some(enabled_level),
                        slews,
                        loads,
                    });
                }
                TimingType::ThreeStateDisable => {
                    left_out.push((key, "disable arcs and their criterion are not built yet".to_string()));
                }
            }
        }
    }
    ensure!(!arcs.is_empty(), "{} has no arc that guts builds", cell.name);
    Ok(CellPlan { cell: cell.clone(), inputs, outputs, arcs, left_out })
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

/// Draw in log space with the arcsine density, which places more points near
/// the ends of the range, where a polynomial fit is least certain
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

/// Sample of one arc: the shipped grid at every written corner and at the
/// four corners of the supply and temperature range, and drawn points at
/// each sample condition
pub fn sample(config: &Config, arc: &Arc, seed_offset: u64) -> Result<Vec<(Set, Condition)>> {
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
    for &(supply, temperature) in &corners {
        for &slew in &arc.slews {
            for &load in &arc.loads {
                conditions.push((Set::Grid, Condition { supply, temperature, slew, load }));
            }
        }
    }

    // the four corners of the slew and load plane at every sample
    // condition, where a fit would otherwise extrapolate, points drawn afresh
    // at each condition in log space with the arcsine density, and one point
    // on each edge of the plane
    let (slew_low, slew_high) = span(&arc.slews)?;
    let (load_low, load_high) = span(&arc.loads)?;
    let corners = [(slew_low, load_low), (slew_low, load_high), (slew_high, load_low), (slew_high, load_high)];
    let mut stream = 0u64;
    for &supply in &config.sample.supplies {
        for &temperature in &config.sample.temperatures {
            stream += 1;
            let mut rng = Rng::new(config.sample.seed ^ seed_offset ^ stream.wrapping_mul(0x9e37_79b9_7f4a_7c15));
            let mut pairs = corners.to_vec();
            let interior = config.sample.drawn_per_condition.saturating_sub(8);
            for _ in 0..interior {
                pairs.push((log_arcsine(&mut rng, slew_low, slew_high), log_arcsine(&mut rng, load_low, load_high)));
            }

            // one point on each edge of the plane, the other input drawn
            let mut edges = Rng::new(config.sample.seed ^ seed_offset ^ stream.wrapping_mul(0xd1b5_4a32_d192_ed03));
            pairs.push((slew_low, log_arcsine(&mut edges, load_low, load_high)));
            pairs.push((slew_high, log_arcsine(&mut edges, load_low, load_high)));
            pairs.push((log_arcsine(&mut edges, slew_low, slew_high), load_low));
            pairs.push((log_arcsine(&mut edges, slew_low, slew_high), load_high));
            for (slew, load) in pairs.into_iter().take(config.sample.drawn_per_condition) {
                let condition = Condition { supply, temperature, slew, load };
                if !conditions.iter().any(|(_, other): &(Set, Condition)| other == &condition) {
                    conditions.push((Set::Drawn, condition));
                }
            }
        }
    }
    Ok(conditions)
}

/// Points drawn over the fitted range by a seed, the first `faces` of them
/// with one input at an end of its range
pub fn unseen(config: &Config, arc: &Arc, set: Set, seed_offset: u64) -> Result<Vec<(Set, Condition)>> {
    let seed = match set {
        Set::Selection => config.unseen.selection_seed,
        Set::Acceptance => config.unseen.acceptance_seed,
        other => bail!("{} is not a set of unseen points", other.name()),
    };
    let (slew_low, slew_high) = span(&arc.slews)?;
    let (load_low, load_high) = span(&arc.loads)?;
    let [supply_low, supply_high] = config.range.supply;
    let [temperature_low, temperature_high] = config.range.temperature;
    let mut rng = Rng::new(seed ^ seed_offset);
    let mut points = Vec::new();
    for index in 0..config.unseen.points {
        let mut condition = Condition {
            supply: supply_low + rng.uniform() * (supply_high - supply_low),
            temperature: temperature_low + rng.uniform() * (temperature_high - temperature_low),
            slew: log_uniform(&mut rng, slew_low, slew_high),
            load: log_uniform(&mut rng, load_low, load_high),
        };

        // put one input at an end of its range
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
            slews: vec![0.01, 0.1, 1.5],
            loads: vec![0.0005, 0.005, 0.07],
        }
    }

    #[test]
    fn sample_holds_grids_plane_corners_and_edges() {
        println!("sample: grids, plane corners and edges at every condition");
        let config = Config::embedded().unwrap();
        let points = sample(&config, &arc(), 7).unwrap();
        let grid = points.iter().filter(|(set, _)| *set == Set::Grid).count();
        assert_eq!(grid, 9 * 5, "a 3 x 3 grid at the written corner and the four range corners");
        for &supply in &config.sample.supplies {
            for &temperature in &config.sample.temperatures {
                let here: Vec<&Condition> = points
                    .iter()
                    .map(|(_, condition)| condition)
                    .filter(|condition| condition.supply == supply && condition.temperature == temperature)
                    .collect();
                for (slew, load) in [(0.01, 0.0005), (0.01, 0.07), (1.5, 0.0005), (1.5, 0.07)] {
                    assert!(here.iter().any(|c| c.slew == slew && c.load == load), "corner at {supply} V {temperature} C");
                }
                let on_edge = |c: &&&Condition| (c.slew == 0.01 || c.slew == 1.5) != (c.load == 0.0005 || c.load == 0.07);
                assert!(here.iter().filter(on_edge).count() >= 4, "edge points at {supply} V {temperature} C");
                assert!(here.len() >= config.sample.drawn_per_condition);
            }
        }

        // a fixed seed gives the same sample
        assert_eq!(points, sample(&config, &arc(), 7).unwrap());
    }

    #[test]
    fn unseen_sets_have_faces_and_their_own_seeds() {
        println!("unseen points: 48, 16 on faces, two seeds");
        let config = Config::embedded().unwrap();
        let selection = unseen(&config, &arc(), Set::Selection, 3).unwrap();
        let acceptance = unseen(&config, &arc(), Set::Acceptance, 3).unwrap();
        assert_eq!(selection.len(), config.unseen.points);
        assert_ne!(selection, acceptance);
        let [low, high] = config.range.supply;
        let [cold, hot] = config.range.temperature;
        let faces = |points: &[(Set, Condition)]| {
            points
                .iter()
                .filter(|(_, c)| {
                    c.supply == low || c.supply == high || c.temperature == cold || c.temperature == hot
                        || c.slew == 0.01 || c.slew == 1.5 || c.load == 0.0005 || c.load == 0.07
                })
                .count()
        };
        assert_eq!(faces(&selection), config.unseen.face_points);
        assert_eq!(faces(&acceptance), config.unseen.face_points);
        assert!(unseen(&config, &arc(), Set::Grid, 3).is_err());
    }

    #[test]
    fn unseen_point_in_the_sample_is_refused() {
        println!("unseen points apart from the sample");
        let config = Config::embedded().unwrap();
        let known = sample(&config, &arc(), 7).unwrap();
        let fresh = unseen(&config, &arc(), Set::Acceptance, 7).unwrap();
        assert!(check_apart(&known, &fresh).is_ok());
        let mut copied = fresh.clone();
        copied.push((Set::Acceptance, known[100].1.clone()));
        assert!(check_apart(&known, &copied).is_err());
    }
}
