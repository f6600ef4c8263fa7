// Arcs and side states

use crate::function::Expr;
use crate::liberty::{Cell, Direction, Header, TimingSense, TimingType};
use crate::target::{Edge, Quantity};
use anyhow::{ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Testbench template of a run
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum BenchKind {
    Arc,
    Enable,
    Capacitance,
    AcCapacitance,
}

impl BenchKind {
    pub fn name(self) -> &'static str {
        match self {
            BenchKind::Arc => "arc",
            BenchKind::Enable => "enable",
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
}

/// Input levels of one run of an arc. A data arc holds one side state, and an enable arc holds the
/// data states before the rising and the falling output.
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
    /// Whether the output rises on the rising input, as in a positive unate data arc
    pub output_follows: bool,
    /// Level of the enable pin that turns the driver on (enable arcs)
    pub enabled_level: Option<bool>,
    /// Shipped index_1, in ns
    pub slews: Vec<f64>,
    /// External loads of the sample grid in pF. They are the shipped index_2 of a combinational output
    /// and the shipped power-table index_2 of a tri-state one.
    pub loads: Vec<f64>,
}

impl Arc {
    /// Values of one run (two edges, delay and slew each) by edge
    pub fn split(&self, values: &[f64]) -> Result<BTreeMap<(Edge, Quantity), f64>> {
        ensure!(values.len() == 4, "a run of arc {} gave {} values, not 4", self.key.name(), values.len());

        // order the run's edges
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

/// Arcs of a shipped cell, with the side states that sensitise each
pub fn plan_cell(cell: &Cell, header: &Header) -> Result<CellPlan> {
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
                        slews,
                        loads,
                    });
                }
                TimingType::ThreeStateEnable => {
                    // find the enable level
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

                    // match the shipped sense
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

                    // split data states by level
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

                    // pair rising and falling states
                    let count = rise.len().max(fall.len());
                    let states = (0..count)
                        .map(|k| States::Enable {
                            rise: rise[k % rise.len()].clone(),
                            fall: fall[k % fall.len()].clone(),
                        })
                        .collect();

                    // add the enable arc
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
