// Arcs and side states

use crate::criterion::Criteria;
use crate::function::Expr;
use crate::liberty::{Cell, Direction, Header, TimingSense, TimingType};
use crate::target::{targets, Edge, Quantity};
use anyhow::{ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Testbench template of a run
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum BenchKind {
    Arc,
    Enable,
    Disable,
    Capacitance,
    AcCapacitance,
}

impl BenchKind {
    pub fn name(self) -> &'static str {
        match self {
            BenchKind::Arc => "arc",
            BenchKind::Enable => "enable",
            BenchKind::Disable => "disable",
            BenchKind::Capacitance => "capacitance",
            BenchKind::AcCapacitance => "ac_capacitance",
        }
    }
}

/// Levels of the inputs that a run holds still
pub type SideState = Vec<(String, bool)>;

/// An arc, named by related pin, output, timing type and timing sense. The sense is part of the
/// key because mux2_4 has two S to X groups.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct ArcKey {
    pub related: String,
    pub output: String,
    pub timing_type: TimingType,
    pub sense: TimingSense,
}

impl ArcKey {
    pub fn name(&self) -> String {
        format!("{}_{}_{}_{}", self.related, self.output, self.timing_type.liberty_name(), self.sense.liberty_name())
    }

    pub fn target_name(&self, edge: Edge, quantity: Quantity) -> String {
        format!("{}_{}_{}", self.name(), edge.name(), quantity.name())
    }

    /// Targets of the arc. A disable arc has delays only, its rise the 0 to Z and its fall the 1 to Z
    /// transition, as OpenSTA reads the cell_rise and cell_fall of a three_state_disable group.
    pub fn targets(&self) -> &'static [(Edge, Quantity)] {
        targets(self.timing_type.liberty_name())
    }
}

/// Input levels of one run of an arc. A data arc holds one side state. An enable or disable run
/// holds the data state before its one edge and the output level that state drives, so that each
/// edge starts from the operating point of a driver that has sat in that state.
#[derive(Debug, Clone, PartialEq)]
pub enum States {
    Data(SideState),
    Enable { state: SideState, high: bool },
    Disable { state: SideState, high: bool },
}

#[derive(Debug, Clone)]
pub struct Arc {
    pub key: ArcKey,
    pub bench: BenchKind,
    pub when: Option<String>,
    pub states: Vec<States>,
    /// Whether the output rises on the rising input, as in a positive unate data arc
    pub output_follows: bool,
    /// Level of the enable pin that turns the driver on (enable and disable arcs)
    pub enabled_level: Option<bool>,
    /// Disable arcs: the criteria at which the output counts as released, by edge
    pub criteria: Criteria,
    /// Shipped index_1, in ns
    pub slews: Vec<f64>,
    /// External loads of the sample grid in pF. They are the shipped index_2 of a combinational output
    /// and the shipped power-table index_2 of a tri-state one.
    pub loads: Vec<f64>,
}

impl Arc {
    /// Values of one run by target: a data run gives a delay and a slew of each edge, an enable
    /// run the delay and slew of its one edge, and a disable run the delay of its one release,
    /// 0 to Z (rise) from a low output or 1 to Z (fall) from a high one
    pub fn split(&self, states: &States, values: &[f64]) -> Result<BTreeMap<(Edge, Quantity), f64>> {
        // list the run's targets
        let edge = |high: bool| if high { Edge::Rise } else { Edge::Fall };
        let targets: Vec<(Edge, Quantity)> = match (self.bench, states) {
            (BenchKind::Arc, States::Data(_)) => {
                let first = if self.output_follows { Edge::Rise } else { Edge::Fall };
                let second = if first == Edge::Rise { Edge::Fall } else { Edge::Rise };
                vec![
                    (first, Quantity::Delay),
                    (first, Quantity::Slew),
                    (second, Quantity::Delay),
                    (second, Quantity::Slew),
                ]
            }
            (BenchKind::Enable, States::Enable { high, .. }) => {
                vec![(edge(*high), Quantity::Delay), (edge(*high), Quantity::Slew)]
            }
            (BenchKind::Disable, States::Disable { high, .. }) => vec![(edge(!*high), Quantity::Delay)],
            _ => anyhow::bail!("arc {} has states of another testbench", self.key.name()),
        };

        // pair them with the values
        ensure!(
            values.len() == targets.len(),
            "a run of arc {} gave {} values, not {}",
            self.key.name(),
            values.len(),
            targets.len()
        );
        Ok(targets.into_iter().zip(values.iter().copied()).collect())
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

/// Every combination of levels of some pins
pub fn assignments(pins: &[String]) -> Vec<SideState> {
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

/// Level of the enable pin that turns a driver on, from a three_state that depends on that pin alone
fn enabled_level(cell: &str, pin: &str, three_state: &Expr, text: &str, enable: &str) -> Result<bool> {
    let variables = three_state.variables();
    ensure!(
        variables.len() == 1 && variables.contains(enable),
        "{cell} pin {pin}: three_state must depend on {enable} alone"
    );
    let level = !evaluate(three_state, &Vec::new(), &[(enable, true)])?;
    ensure!(
        evaluate(three_state, &Vec::new(), &[(enable, !level)])?,
        "{cell} pin {pin}: three_state {text} does not turn the driver off"
    );
    Ok(level)
}

/// Every data state with the output level that it drives. Both levels must occur.
fn level_states(cell: &str, arc: &str, function: &Expr, others: &[String]) -> Result<Vec<(SideState, bool)>> {
    let mut states = Vec::new();
    for state in assignments(others) {
        let high = evaluate(function, &state, &[])?;
        states.push((state, high));
    }
    ensure!(
        states.iter().any(|(_, high)| *high) && states.iter().any(|(_, high)| !*high),
        "{cell} arc {arc}: the data inputs cannot set both output levels"
    );
    Ok(states)
}

/// Arcs of a shipped cell, with the side states that sensitise each. `criteria` are the disable
/// criteria of the two edges.
pub fn plan_cell(cell: &Cell, header: &Header, criteria: &Criteria) -> Result<CellPlan> {
    // list the inputs
    let inputs: Vec<String> =
        cell.pins.iter().filter(|pin| pin.direction == Direction::Input).map(|pin| pin.name.clone()).collect();

    // plan each output pin
    let mut outputs = Vec::new();
    let mut arcs = Vec::new();
    let mut left_out = Vec::new();
    for pin in cell.pins.iter().filter(|pin| matches!(pin.direction, Direction::Output | Direction::Inout)) {
        outputs.push((pin.name.clone(), pin.three_state.clone()));

        // parse its function and three_state
        let function = Expr::parse(
            pin.function.as_deref().with_context(|| format!("{} pin {} has no function", cell.name, pin.name))?,
        )
        .with_context(|| format!("function of {} pin {}", cell.name, pin.name))?;
        let three_state = pin.three_state.as_deref().map(Expr::parse).transpose()?;

        for group in &pin.timing {
            // key the arc on its group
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

            // take the shipped slews
            let table = group
                .tables
                .get("cell_rise")
                .with_context(|| format!("{} arc {} has no cell_rise table", cell.name, key.name()))?;
            let slews: Vec<f64> = table.index_1.iter().map(|slew| slew * header.time_unit_ns).collect();

            // take the external loads
            let loads = if three_state.is_some() {
                pin.power_index_2.clone().with_context(|| {
                    format!("{} pin {} has no power table to give its external loads", cell.name, pin.name)
                })?
            } else {
                table.index_2.clone()
            };
            let loads: Vec<f64> = loads.iter().map(|load| load * header.cap_unit_pf).collect();
            ensure!(slews.len() >= 2 && loads.len() >= 2, "{} arc {} has a grid under 2 x 2", cell.name, key.name());

            // read condition and side pins
            let when = group.when.as_deref().map(Expr::parse).transpose()?;
            let others: Vec<String> = inputs.iter().filter(|pin| **pin != key.related).cloned().collect();

            match group.timing_type {
                TimingType::Combinational => {
                    // leave out non-unate arcs
                    let positive = match group.timing_sense {
                        TimingSense::PositiveUnate => true,
                        TimingSense::NegativeUnate => false,
                        TimingSense::NonUnate => {
                            left_out.push((key, "non_unate arcs are not built".to_string()));
                            continue;
                        }
                    };

                    // keep the sensitising states
                    let mut states = Vec::new();
                    for state in assignments(&others) {
                        let related = key.related.as_str();

                        // skip driver-off states
                        if let Some(three_state) = &three_state {
                            if evaluate(three_state, &state, &[(related, false)])?
                                || evaluate(three_state, &state, &[(related, true)])?
                            {
                                continue;
                            }
                        }

                        // skip states the condition excludes
                        if let Some(when) = &when {
                            if !evaluate(when, &state, &[])? {
                                continue;
                            }
                        }

                        // keep states matching the sense
                        let low = evaluate(&function, &state, &[(related, false)])?;
                        let high = evaluate(&function, &state, &[(related, true)])?;
                        if low != high && high == positive {
                            states.push(States::Data(state));
                        }
                    }

                    // add the data arc
                    ensure!(!states.is_empty(), "{} arc {}: no side state sensitises it", cell.name, key.name());
                    arcs.push(Arc {
                        key,
                        bench: BenchKind::Arc,
                        when: group.when.clone(),
                        states,
                        output_follows: positive,
                        enabled_level: None,
                        criteria: Criteria::default(),
                        slews,
                        loads,
                    });
                }
                TimingType::ThreeStateEnable | TimingType::ThreeStateDisable => {
                    // find the enable level
                    let text = pin.three_state.as_deref().unwrap_or("");
                    let three_state = three_state.as_ref().with_context(|| {
                        format!("{} arc {} is a tri-state arc on a pin without three_state", cell.name, key.name())
                    })?;
                    let enabled = enabled_level(&cell.name, &pin.name, three_state, text, &key.related)?;

                    // match the shipped sense
                    let disable = group.timing_type == TimingType::ThreeStateDisable;
                    let sense_fits = match group.timing_sense {
                        TimingSense::PositiveUnate => enabled != disable,
                        TimingSense::NegativeUnate => enabled == disable,
                        TimingSense::NonUnate => false,
                    };
                    ensure!(
                        sense_fits,
                        "{} arc {}: the timing sense disagrees with three_state {text}",
                        cell.name,
                        key.name()
                    );

                    // run each data state
                    let levels = level_states(&cell.name, &key.name(), &function, &others)?;
                    let (bench, states) = if disable {
                        let states = levels.into_iter().map(|(state, high)| States::Disable { state, high }).collect();
                        (BenchKind::Disable, states)
                    } else {
                        let states = levels.into_iter().map(|(state, high)| States::Enable { state, high }).collect();
                        (BenchKind::Enable, states)
                    };

                    // add the tri-state arc
                    arcs.push(Arc {
                        key,
                        bench,
                        when: group.when.clone(),
                        states,
                        output_follows: true,
                        enabled_level: Some(enabled),
                        criteria: if disable { criteria.clone() } else { Criteria::default() },
                        slews,
                        loads,
                    });
                }
            }
        }
    }
    ensure!(!arcs.is_empty(), "{} has no arc that guts builds", cell.name);
    Ok(CellPlan { cell: cell.clone(), inputs, outputs, arcs, left_out })
}

/// States of the inputs with the output's driver off, every data level
pub fn z_states(plan: &CellPlan, output: &str) -> Result<Vec<SideState>> {
    // find the enable arc
    let arc = plan
        .arcs
        .iter()
        .find(|arc| arc.key.output == output && arc.bench == BenchKind::Enable)
        .with_context(|| format!("{} pin {output} has no enable arc to give its off level", plan.cell.name))?;
    let enable = &arc.key.related;
    let off = !arc.enabled_level.context("enable arc without its level")?;

    // hold the driver off
    let others: Vec<String> = plan.inputs.iter().filter(|name| *name != enable).cloned().collect();
    Ok(assignments(&others)
        .into_iter()
        .map(|mut state| {
            state.push((enable.clone(), off));
            state
        })
        .collect())
}

/// States of every input other than one pin
pub fn other_states(plan: &CellPlan, pin: &str) -> Vec<SideState> {
    let others: Vec<String> = plan.inputs.iter().filter(|name| *name != pin).cloned().collect();
    assignments(&others)
}
