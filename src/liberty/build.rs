// Liberty cells from the models

use super::tables::refine;
use super::write::{self, Corner};
use super::{Cell, Direction, Header, Pin, Table, TimingGroup};
use crate::bound::Bound;
use crate::condition::Condition;
use crate::config::{self, Config};
use crate::kit;
use crate::models::CellModels;
use crate::plan::arcs::{CellPlan, TARGETS};
use crate::plan::load::{external_load, written_index};
use crate::plan::Shipped;
use anyhow::{ensure, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Limits of the table refinement
#[derive(Debug, Clone, Copy)]
pub struct Refinement {
    /// Bound between a cell centre and the model, in ns
    pub centre: Bound,
    pub max_points: usize,
}

/// Liberty cell of one corner from a cell's models, and the arcs left out
/// because their models miss the write rule. A cell with no arc left is
/// not written.
pub fn cell(
    header: &Header,
    corner: &config::Corner,
    plan: &CellPlan,
    models: &CellModels,
    area: f64,
    refinement: Refinement,
) -> Result<(Option<Cell>, Vec<String>)> {
    // read the units and capacitances
    let name = &plan.cell.name;
    let (time_unit, cap_unit) = (header.time_unit_ns, header.cap_unit_pf);
    let capacitance = models.capacitance(&corner.name)?;

    // build each shipped pin
    let mut misses = Vec::new();
    let mut pins = Vec::new();
    for shipped in &plan.cell.pins {
        let mut pin = Pin {
            name: shipped.name.clone(),
            direction: shipped.direction,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            function: shipped.function.clone(),
            three_state: shipped.three_state.clone(),
            max_transition: None,
            max_capacitance: None,
            related_power_pin: shipped.related_power_pin.clone(),
            related_ground_pin: shipped.related_ground_pin.clone(),
            timing: Vec::new(),
            power_index_2: None,
        };

        // fill the measured capacitance
        if let Some(measured) = capacitance.get(&shipped.name) {
            pin.capacitance = Some(measured.mean / cap_unit);
            if shipped.direction == Direction::Input {
                pin.rise_capacitance = Some(measured.rise / cap_unit);
                pin.fall_capacitance = Some(measured.fall / cap_unit);
            }
        }

        // require it on inputs
        if shipped.direction == Direction::Input {
            ensure!(pin.capacitance.is_some(), "{name} input {} has no measured capacitance", shipped.name);
        }

        // take the Z capacitance
        let z = if plan.is_tristate(&shipped.name) {
            capacitance
                .get(&shipped.name)
                .with_context(|| format!("{name} pin {} has no Z capacitance", shipped.name))?
                .mean
        } else {
            0.0
        };

        // build each timing group
        for arc in plan.arcs.iter().filter(|arc| arc.key.output == shipped.name) {
            let summary = models.summary.arc(&arc.key.name())?;
            // leave out missed arcs
            if !summary.admitted {
                let worst = summary.targets.iter().map(|target| target.worst_ratio).fold(0.0, f64::max);
                misses.push(format!("{name} {} worst error {:.2} times the write bound", arc.key.name(), worst));
                continue;
            }

            // refine the four tables
            let mut group = BTreeMap::new();
            let index_1: Vec<f64> = arc.slews.iter().map(|slew| slew / time_unit).collect();
            let index_2: Vec<f64> = written_index(&arc.loads, z).iter().map(|index| index / cap_unit).collect();
            for ((edge, quantity), model) in TARGETS.iter().zip(models.arc_models(&arc.key)?) {
                let evaluate = |slew: f64, index: f64| -> Result<f64> {
                    let load = external_load(index * cap_unit, z)?;
                    let condition = Condition {
                        supply: corner.voltage,
                        temperature: corner.temperature,
                        slew: slew * time_unit,
                        load,
                    };
                    Ok(model.predict(&condition)? / time_unit)
                };
                let centre =
                    Bound { relative: refinement.centre.relative, absolute: refinement.centre.absolute / time_unit };
                let refined = refine(index_1.clone(), index_2.clone(), &evaluate, centre, refinement.max_points, "del")
                    .with_context(|| format!("{name} {}", arc.key.target_name(*edge, *quantity)))?;
                group.insert(quantity.table(*edge).to_string(), refined);
            }

            // limit the load
            pin.max_capacitance =
                Some(group.values().map(|table: &Table| *table.index_2.last().unwrap()).fold(f64::INFINITY, f64::min));
            pin.timing.push(TimingGroup {
                related_pin: arc.key.related.clone(),
                timing_type: arc.key.timing_type,
                timing_sense: arc.key.sense,
                when: arc.when.clone(),
                tables: group,
            });
        }

        // limit the input slew
        if shipped.direction == Direction::Input {
            pin.max_transition = plan
                .arcs
                .iter()
                .filter(|arc| arc.key.related == shipped.name)
                .map(|arc| *arc.slews.last().unwrap() / time_unit)
                .reduce(f64::min);
        }
        pins.push(pin);
    }

    // drop a cell without arcs
    if pins.iter().all(|pin| pin.timing.is_empty()) {
        misses.push(format!("{name} has no arc within the write bound and is left out"));
        return Ok((None, misses));
    }
    Ok((Some(Cell { name: name.clone(), area, pg_pins: plan.cell.pg_pins.clone(), pins }), misses))
}

pub fn library_path(build: &Path, corner: &str) -> PathBuf {
    build.join("liberty").join(format!("guts__{corner}.lib"))
}

/// Write the library of every corner from the models of every configured
/// cell, and return the arcs left out
pub fn write_corners(config: &Config, shipped: &Shipped, build: &Path, generated: &str) -> Result<Vec<String>> {
    // take the refinement limits
    let refinement = Refinement {
        centre: Bound::new(config.liberty.centre_relative, config.liberty.centre_absolute_ns)?,
        max_points: config.liberty.max_points,
    };

    // write each corner
    let mut misses = Vec::new();
    for corner in &config.corner {
        // build every cell
        let mut cells = Vec::new();
        for (name, plan) in &shipped.cells {
            let models = CellModels::open(build, name)?;
            let area = kit::lef_area(&shipped.kit.lef(), name)?;
            let (written, mut missed) = cell(&shipped.header, corner, plan, &models, area, refinement)?;
            cells.extend(written);
            misses.append(&mut missed);
        }

        // write the library
        let library = Corner {
            name: corner.name.clone(),
            process_name: corner.process.clone(),
            process: shipped.header.nom_process,
            voltage: corner.voltage,
            temperature: corner.temperature,
        };
        let text = write::write_library(&shipped.header, &library, &cells, generated)?;
        let path = library_path(build, &corner.name);
        std::fs::create_dir_all(path.parent().unwrap())?;
        std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
        eprintln!("guts: wrote {}", path.display());
    }

    // list each miss once
    misses.sort();
    misses.dedup();
    Ok(misses)
}
