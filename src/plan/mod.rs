// Plan stage

pub mod arcs;
pub mod load;
pub mod sample;
pub mod waveform;

use crate::condition::Condition;
use crate::config::{Config, Settle, MOST_RUNS};
use crate::kit::{self, Kit};
use crate::liberty::{self, Direction, Header};
use anyhow::{ensure, Context, Result};
use arcs::{Arc, CellPlan, SideState};
use sample::Set;
use std::collections::BTreeMap;

/// Which netlist a testbench inlines. Characterisation uses the working copy under the build
/// folder. The checks read the kit's netlist again, so that a fault in the working copy shows as a
/// disagreement.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Netlist {
    Working,
    Kit,
}

/// Ramps of a charge run for each state, in the order they run: rising (true), then falling
pub const CHARGE_RAMPS: [bool; 2] = [true, false];

/// One testbench and its runs, before any deck is rendered
#[derive(Debug, Clone)]
pub enum Testbench {
    /// Each condition with every side state of the arc
    Arc { cell: String, inputs: Vec<String>, arc: Arc, netlist: Netlist, conditions: Vec<Condition>, settle: Settle },
    /// Two charge runs of a pin, its rising and its falling ramp, for each state of the other
    /// inputs
    Charge {
        cell: String,
        inputs: Vec<String>,
        pin: String,
        states: Vec<SideState>,
        supply: f64,
        temperature: f64,
        /// ns
        slew: f64,
        /// Window lengths from the ramp's start, in ns
        windows_ns: Vec<f64>,
    },
    /// AC runs of a pin with its driver off, every bias of every state
    Ac {
        cell: String,
        inputs: Vec<String>,
        pin: String,
        states: Vec<SideState>,
        supply: f64,
        temperature: f64,
        biases: usize,
    },
}

impl Testbench {
    /// Netlist that the testbench inlines. A charge testbench belongs to
    /// characterisation and takes the working copy; an AC testbench belongs
    /// to a check and takes the kit's own.
    pub fn netlist(&self) -> Netlist {
        match self {
            Testbench::Arc { netlist, .. } => *netlist,
            Testbench::Charge { .. } => Netlist::Working,
            Testbench::Ac { .. } => Netlist::Kit,
        }
    }

    /// Runs of the testbench, one a condition or bias and side state
    pub fn runs(&self) -> usize {
        match self {
            Testbench::Arc { arc, conditions, .. } => conditions.len() * arc.states.len(),
            Testbench::Charge { states, .. } => states.len() * CHARGE_RAMPS.len(),
            Testbench::Ac { states, biases, .. } => states.len() * biases,
        }
    }

    pub fn name(&self) -> String {
        match self {
            Testbench::Arc { cell, arc, .. } => format!("{cell}.{}", arc.key.name()),
            Testbench::Charge { cell, pin, .. } => format!("{cell}.{pin}.capacitance"),
            Testbench::Ac { cell, pin, .. } => format!("{cell}.{pin}.ac"),
        }
    }
}

/// Process of the written corners, which must be one section of the model
/// library. Every run of a characterisation loads that one section, so the
/// corners must agree on it.
pub fn process(config: &Config, sections: &[String]) -> Result<String> {
    let first = config.corner.first().context("corner: no corner is configured")?;
    for corner in &config.corner {
        ensure!(
            corner.process == first.process,
            "corner {}: process {} differs from {} of corner {}, and a run characterises one process",
            corner.name,
            corner.process,
            first.process,
            first.name
        );
    }
    kit::check_name(&first.process).with_context(|| format!("corner {}: process", first.name))?;
    ensure!(
        sections.contains(&first.process),
        "corner {}: process {} is not a section of the model library, which has {}",
        first.name,
        first.process,
        sections.join(", ")
    );
    Ok(first.process.clone())
}

/// Refuse a table limit below the longest shipped index of the planned arcs, from which every
/// written table starts
fn check_max_points(config: &Config, plans: &BTreeMap<String, CellPlan>) -> Result<()> {
    let longest = plans
        .values()
        .flat_map(|plan| plan.arcs.iter().map(move |arc| (arc.slews.len().max(arc.loads.len()), plan, arc)))
        .max_by_key(|(length, _, _)| *length);
    if let Some((length, plan, arc)) = longest {
        ensure!(
            config.liberty.max_points >= length,
            "liberty.max_points: {} is below the {length} points of the shipped index of {} {}, from which its tables start",
            config.liberty.max_points,
            plan.cell.name,
            arc.key.name()
        );
    }
    Ok(())
}

/// What the kit ships for the configured cells
pub struct Shipped {
    pub kit: Kit,
    pub header: Header,
    /// Section of the kit's model library that the corners name
    pub process: String,
    pub cells: BTreeMap<String, CellPlan>,
}

impl Shipped {
    /// Read the shipped typical Liberty and plan the arcs of every configured cell
    pub fn read(config: &Config) -> Result<Shipped> {
        // read the shipped Liberty
        let kit = Kit::from_env()?;
        let path = kit.liberty(&config.reference_corner);
        eprintln!("guts: reading {}", path.display());
        let names: Vec<&str> = config.cells.iter().map(String::as_str).collect();
        let (header, cells) = liberty::read::read_file(&path, &names)?;

        // plan every cell
        let mut plans = BTreeMap::new();
        for cell in &cells {
            plans.insert(cell.name.clone(), arcs::plan_cell(cell, &header, &config.disable.criteria())?);
        }
        check_max_points(config, &plans)?;
        let process = process(config, &kit::model_sections(&kit.model_library())?)?;
        Ok(Shipped { kit, header, process, cells: plans })
    }

    /// The shipped cell groups, in name order
    pub fn liberty_cells(&self) -> Vec<&liberty::Cell> {
        self.cells.values().map(|plan| &plan.cell).collect()
    }

    pub fn plan(&self, cell: &str) -> Result<&CellPlan> {
        self.cells.get(cell).with_context(|| format!("cell {cell} was not read"))
    }
}

/// The sample and selection points of one arc
#[derive(Debug, Clone)]
pub struct ArcWork {
    pub cell: String,
    pub arc: Arc,
    pub sets: Vec<Set>,
    pub conditions: Vec<Condition>,
}

/// The charge testbench of one pin at one written corner
#[derive(Debug, Clone)]
pub struct CapacitanceWork {
    pub cell: String,
    pub corner: String,
    pub pin: String,
    pub testbench: Testbench,
}

/// Every testbench of `guts run`
#[derive(Debug, Clone)]
pub struct Characterisation {
    /// Cells characterised, in the order of the configuration
    pub cells: Vec<String>,
    /// Arcs asked for by name, empty for all
    pub only: Vec<String>,
    pub arcs: Vec<ArcWork>,
    pub capacitances: Vec<CapacitanceWork>,
    /// Testbenches of the arcs, then those of the capacitances
    pub testbenches: Vec<Testbench>,
}

/// Runs that `characterisation` plans for the cells and arcs, counted before any point is drawn.
/// Points that fall together count once each, so the figure can only exceed the planned runs.
pub fn planned_runs(config: &Config, shipped: &Shipped, cells: &[String], only: &[String]) -> Result<usize> {
    let mut planned = 0;
    for cell in cells {
        let plan = shipped.plan(cell)?;
        for arc in plan.arcs.iter().filter(|arc| only.is_empty() || only.contains(&arc.key.name())) {
            planned += sample::planned_points(config, cell, arc) * arc.states.len();
        }
        for corner in &config.corner {
            let testbenches = capacitance_testbenches(config, plan, corner.voltage, corner.temperature)?;
            planned += testbenches.iter().map(Testbench::runs).sum::<usize>();
        }
    }
    Ok(planned)
}

/// Refuse a run of more than MOST_RUNS runs
pub fn check_runs(planned: usize) -> Result<()> {
    ensure!(
        planned <= MOST_RUNS,
        "sample.drawn_per_condition, sample.dense and unseen.points: the guts run plans {planned} runs, above the limit of {MOST_RUNS}"
    );
    Ok(())
}

/// Plan `guts run` on some cells, and on some arcs of one cell
pub fn characterisation(
    config: &Config,
    shipped: &Shipped,
    cells: &[String],
    only: &[String],
) -> Result<Characterisation> {
    // check the cells and arcs
    let selected = config.select(cells)?;
    ensure!(only.is_empty() || selected.len() == 1, "--arcs needs exactly one cell in --cells");

    // count the runs before any point is drawn
    check_runs(planned_runs(config, shipped, &selected, only)?)?;

    // start an empty plan
    let mut work = Characterisation {
        cells: selected.clone(),
        only: only.to_vec(),
        arcs: Vec::new(),
        capacitances: Vec::new(),
        testbenches: Vec::new(),
    };
    for cell in &selected {
        let plan = shipped.plan(cell)?;

        // refuse an unknown arc
        for name in only {
            ensure!(
                plan.arcs.iter().any(|arc| &arc.key.name() == name),
                "{cell} has no arc {name}; its arcs are {}",
                plan.arcs.iter().map(|arc| arc.key.name()).collect::<Vec<_>>().join(", ")
            );
        }
        // refuse a dense region that names the cell but none of its arcs
        for (index, dense) in config.sample.dense.iter().enumerate() {
            if dense.cells.contains(cell) && !dense.arcs.is_empty() {
                ensure!(
                    plan.arcs.iter().any(|arc| dense.arcs.contains(&arc.key.name())),
                    "sample.dense[{index}].arcs: none of {} is an arc of {cell}",
                    dense.arcs.join(", ")
                );
            }
        }
        let settle = config.settle.get(cell).with_context(|| format!("no settle estimate for {cell}"))?;

        // plan sample and selection points
        for arc in plan.arcs.iter().filter(|arc| only.is_empty() || only.contains(&arc.key.name())) {
            // draw the points apart
            let seed = sample::arc_seed(cell, &arc.key);
            let mut points = sample::sample(config, cell, arc, seed)?;
            let selection = sample::unseen(config, arc, Set::Selection, seed)?;
            sample::check_apart(&points, &selection)?;
            points.extend(selection);
            let (sets, conditions): (Vec<Set>, Vec<Condition>) = points.into_iter().unzip();

            // add the arc's testbench
            work.testbenches.push(Testbench::Arc {
                cell: cell.clone(),
                inputs: plan.inputs.clone(),
                arc: arc.clone(),
                netlist: Netlist::Working,
                conditions: conditions.clone(),
                settle: settle.clone(),
            });
            work.arcs.push(ArcWork { cell: cell.clone(), arc: arc.clone(), sets, conditions });
        }

        // plan the pin capacitances
        for corner in &config.corner {
            for testbench in capacitance_testbenches(config, plan, corner.voltage, corner.temperature)? {
                let Testbench::Charge { pin, .. } = &testbench else { unreachable!("charge testbenches only") };
                work.capacitances.push(CapacitanceWork {
                    cell: cell.clone(),
                    corner: corner.name.clone(),
                    pin: pin.clone(),
                    testbench: testbench.clone(),
                });
            }
        }
    }

    // put the capacitances last
    work.testbenches.extend(work.capacitances.iter().map(|item| item.testbench.clone()));
    Ok(work)
}

/// Charge testbenches of a cell. Every input is run over every state of the other inputs, and each
/// tri-state output with its driver off over every state of the data inputs.
pub fn capacitance_testbenches(
    config: &Config,
    plan: &CellPlan,
    supply: f64,
    temperature: f64,
) -> Result<Vec<Testbench>> {
    let mut testbenches = Vec::new();
    // plan inputs and tri-state outputs
    for pin in &plan.cell.pins {
        let states = match pin.direction {
            Direction::Input => arcs::other_states(plan, &pin.name),
            Direction::Output | Direction::Inout if plan.is_tristate(&pin.name) => arcs::z_states(plan, &pin.name)?,
            _ => continue,
        };

        // drive the pin
        let mut inputs = plan.inputs.clone();
        if !inputs.contains(&pin.name) {
            inputs.push(pin.name.clone());
        }
        testbenches.push(Testbench::Charge {
            cell: plan.cell.name.clone(),
            inputs,
            pin: pin.name.clone(),
            states,
            supply,
            temperature,
            slew: config.capacitance.slew,
            windows_ns: config.capacitance.windows_ns.clone(),
        });
    }
    Ok(testbenches)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_process_is_a_section_of_the_model_library() {
        println!("process: a section of the model library, the same for every corner");
        let sections: Vec<String> = ["tt", "ff", "ss"].iter().map(|name| name.to_string()).collect();
        let config = Config::embedded().unwrap();
        assert_eq!(process(&config, &sections).unwrap(), "tt");

        // a process that the library lacks
        let mut other = config.clone();
        other.corner[0].process = "xx".into();
        let error = format!("{:#}", process(&other, &sections).unwrap_err());
        assert!(
            error.contains("corner tt_025C_1v80: process xx is not a section") && error.contains("tt, ff, ss"),
            "{error}"
        );

        // corners that disagree, in either order
        let mut two = config.clone();
        let mut fast = two.corner[0].clone();
        fast.name = "ff_100C_1v95".into();
        fast.process = "ff".into();
        two.corner.push(fast.clone());
        assert!(process(&two, &sections).is_err());
        two.corner.reverse();
        assert!(process(&two, &sections).is_err());

        // a name that could reach a command
        let mut bad = config;
        bad.corner[0].process = "tt;shell".into();
        assert!(process(&bad, &sections).is_err());
    }
}
