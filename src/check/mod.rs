// Check stage

pub mod compare;
pub mod continuity;
pub mod disable_criterion;
pub mod kit_disable;
pub mod pending;
pub mod tables;
pub mod unseen;
pub mod z_capacitance;

use crate::bound::Bound;
use crate::config::Config;
use crate::function::Expr;
use crate::liberty::build::library_path;
use crate::liberty::{self, Cell, Header};
use anyhow::{bail, ensure, Context, Result};
use std::path::Path;

/// Use case 1 bound, to which the checks hold the models and tables
pub fn use_bound(config: &Config) -> Result<Bound> {
    Bound::new(config.fit.use_relative, config.fit.use_absolute_ns)
}

/// Header and cells of a written library
pub fn written(build: &Path, corner: &str) -> Result<(Header, Vec<Cell>)> {
    liberty::read::read_library(&library_path(build, corner))
}

/// Level of the enable pin that turns a tri-state output off, read from the
/// written three_state function
pub fn off_state(cell: &Cell, output: &str) -> Result<(String, bool)> {
    // read the three_state function
    let pin = cell.pin(output).with_context(|| format!("{} has no pin {output}", cell.name))?;
    let text = pin.three_state.as_deref().with_context(|| format!("{} pin {output} is not tri-state", cell.name))?;
    let expression = Expr::parse(text)?;
    let variables = expression.variables();
    ensure!(variables.len() == 1, "{} pin {output}: three_state {text} must name one pin", cell.name);

    // find the off level
    let enable = variables.into_iter().next().unwrap();
    for level in [false, true] {
        if expression.eval(&|name: &str| (name == enable).then_some(level))? {
            return Ok((enable, level));
        }
    }
    bail!("{} pin {output}: three_state {text} never turns the driver off", cell.name)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::Direction;

    fn cell_with(three_state: &str) -> Cell {
        Cell {
            name: "c".into(),
            area: 1.0,
            dont_use: false,
            notes: Vec::new(),
            pg_pins: Vec::new(),
            pins: vec![crate::liberty::Pin {
                name: "Z".into(),
                direction: Direction::Output,
                capacitance: Some(0.001),
                rise_capacitance: None,
                fall_capacitance: None,
                function: Some("A".into()),
                three_state: Some(three_state.into()),
                max_transition: None,
                max_capacitance: None,
                related_power_pin: None,
                related_ground_pin: None,
                timing: Vec::new(),
                power_index_2: None,
            }],
        }
    }

    #[test]
    fn off_state_from_three_state() {
        println!("driver-off level from three_state");
        assert_eq!(off_state(&cell_with("TE_B"), "Z").unwrap(), ("TE_B".to_string(), true));
        assert_eq!(off_state(&cell_with("!TE"), "Z").unwrap(), ("TE".to_string(), false));
        assert!(off_state(&cell_with("A&B"), "Z").is_err());
        assert!(off_state(&cell_with("TE_B &"), "Z").is_err());
    }
}
