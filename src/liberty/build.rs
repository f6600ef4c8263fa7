// Liberty cells from the models

use super::tables::refine;
use super::write::{self, Corner};
use super::{Cell, Direction, Header, Pin, Table, TimingGroup, TimingSense, TimingType};
use crate::bound::Bound;
use crate::config::{self, Config};
use crate::kit::{self, Kit};
use crate::models::CellModels;
use crate::target::TARGETS;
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

/// Liberty cell of one corner from a cell's shipped group and its models,
/// and the arcs left out because their models miss the write rule. A cell
/// with no arc left is not written.
pub fn cell(
    header: &Header,
    corner: &config::Corner,
    shipped: &Cell,
    models: &CellModels,
    area: f64,
    refinement: Refinement,
) -> Result<(Option<Cell>, Vec<String>)> {
    // read the units and capacitances
    let name = &shipped.name;
    let (time_unit, cap_unit) = (header.time_unit_ns, header.cap_unit_pf);
    let capacitance = models.capacitance(&corner.name)?;
    ensure!(models.summary.cell == *name, "the models of {} were offered for {name}", models.summary.cell);

    // build each shipped pin
    let mut misses = Vec::new();
    let mut pins = Vec::new();
    for source in &shipped.pins {
        let mut pin = Pin {
            name: source.name.clone(),
            direction: source.direction,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            function: source.function.clone(),
            three_state: source.three_state.clone(),
            max_transition: None,
            max_capacitance: None,
            related_power_pin: source.related_power_pin.clone(),
            related_ground_pin: source.related_ground_pin.clone(),
            timing: Vec::new(),
            power_index_2: None,
        };

        // fill the measured capacitance
        if let Some(measured) = capacitance.get(&source.name) {
            pin.capacitance = Some(measured.mean / cap_unit);
            if source.direction == Direction::Input {
                pin.rise_capacitance = Some(measured.rise / cap_unit);
                pin.fall_capacitance = Some(measured.fall / cap_unit);
            }
        }

        // require it on inputs
        if source.direction == Direction::Input {
            ensure!(pin.capacitance.is_some(), "{name} input {} has no measured capacitance", source.name);
        }

        // take the Z capacitance
        let z = if source.three_state.is_some() {
            capacitance
                .get(&source.name)
                .with_context(|| format!("{name} pin {} has no Z capacitance", source.name))?
                .mean
        } else {
            0.0
        };

        // build each timing group
        for arc in models.summary.arcs.iter().filter(|arc| arc.pin == source.name) {
            let timing_type = TimingType::from_liberty(&arc.timing_type)
                .with_context(|| format!("{name} arc {} has timing type {}", arc.arc, arc.timing_type))?;
            let timing_sense = TimingSense::from_liberty(&arc.timing_sense)
                .with_context(|| format!("{name} arc {} has timing sense {}", arc.arc, arc.timing_sense))?;
            ensure!(
                source.timing.iter().any(|group| group.related_pin == arc.related_pin
                    && group.timing_type == timing_type
                    && group.timing_sense == timing_sense),
                "the models of {name} hold arc {}, which the shipped cell lacks",
                arc.arc
            );

            // leave out missed arcs
            if !arc.admitted {
                misses.push(format!("{name} {} worst error {:.2} times the write bound", arc.arc, arc.worst_ratio()));
                continue;
            }

            // refine the four tables
            let mut group = BTreeMap::new();
            let index_1: Vec<f64> = arc.slews.iter().map(|slew| slew / time_unit).collect();
            let index_2: Vec<f64> = arc.index(z).iter().map(|index| index / cap_unit).collect();
            for ((edge, quantity), query) in TARGETS.iter().zip(models.queries(arc, z)?) {
                let evaluate = |slew: f64, index: f64| -> Result<f64> {
                    Ok(query.at_total(corner.voltage, corner.temperature, slew * time_unit, index * cap_unit)?
                        / time_unit)
                };
                let centre =
                    Bound { relative: refinement.centre.relative, absolute: refinement.centre.absolute / time_unit };
                let refined = refine(index_1.clone(), index_2.clone(), &evaluate, centre, refinement.max_points, "del")
                    .with_context(|| format!("{name} {}_{}_{}", arc.arc, edge.name(), quantity.name()))?;
                group.insert(quantity.table(*edge).to_string(), refined);
            }

            // limit the load
            pin.max_capacitance =
                Some(group.values().map(|table: &Table| *table.index_2.last().unwrap()).fold(f64::INFINITY, f64::min));
            pin.timing.push(TimingGroup {
                related_pin: arc.related_pin.clone(),
                timing_type,
                timing_sense,
                when: arc.when.clone(),
                tables: group,
            });
        }

        // limit the input slew
        if source.direction == Direction::Input {
            pin.max_transition = models
                .summary
                .arcs
                .iter()
                .filter(|arc| arc.related_pin == source.name)
                .filter_map(|arc| arc.slews.last())
                .map(|slew| slew / time_unit)
                .reduce(f64::min);
        }
        pins.push(pin);
    }

    // drop a cell without arcs
    if pins.iter().all(|pin| pin.timing.is_empty()) {
        misses.push(format!("{name} has no arc within the write bound and is left out"));
        return Ok((None, misses));
    }
    Ok((Some(Cell { name: name.clone(), area, pg_pins: shipped.pg_pins.clone(), pins }), misses))
}

pub fn library_path(build: &Path, corner: &str) -> PathBuf {
    build.join("liberty").join(format!("guts__{corner}.lib"))
}

/// Write the library of every corner from the models of every configured
/// cell, and return the arcs left out
pub fn write_corners(
    config: &Config,
    kit: &Kit,
    header: &Header,
    shipped: &[&Cell],
    build: &Path,
    generated: &str,
) -> Result<Vec<String>> {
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
        for source in shipped {
            let models = CellModels::open(build, &source.name)?;
            let area = kit::lef_area(&kit.lef(), &source.name)?;
            let (written, mut missed) = cell(header, corner, source, &models, area, refinement)?;
            cells.extend(written);
            misses.append(&mut missed);
        }

        // write the library
        let library = Corner {
            name: corner.name.clone(),
            process_name: corner.process.clone(),
            process: header.nom_process,
            voltage: corner.voltage,
            temperature: corner.temperature,
        };
        let text = write::write_library(header, &library, &cells, generated)?;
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
