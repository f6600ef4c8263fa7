// Run configuration

use anyhow::{bail, ensure, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

pub const DEFAULT: &str = include_str!("../config/default.toml");

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub reference_corner: String,
    pub cells: Vec<String>,
    pub corner: Vec<Corner>,
    pub range: Range,
    pub sample: Sample,
    pub unseen: Unseen,
    pub fit: Fit,
    pub liberty: Liberty,
    pub capacitance: Capacitance,
    pub settle: BTreeMap<String, Settle>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub voltage: f64,
    pub temperature: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Range {
    pub supply: [f64; 2],
    pub temperature: [f64; 2],
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sample {
    pub supplies: Vec<f64>,
    pub temperatures: Vec<f64>,
    pub drawn_per_condition: usize,
    pub seed: u64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Unseen {
    pub points: usize,
    pub face_points: usize,
    pub selection_seed: u64,
    pub acceptance_seed: u64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Fit {
    pub split_seed: u64,
    pub fold_seed: u64,
    pub use_relative: f64,
    pub use_absolute_ns: f64,
    pub write_relative: f64,
    pub write_absolute_ns: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Liberty {
    pub centre_relative: f64,
    pub centre_absolute_ns: f64,
    pub max_points: usize,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Capacitance {
    pub slew: f64,
    pub settle_ns: f64,
    pub ac_biases: usize,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Settle {
    pub fixed_ns: f64,
    pub per_pf_ns: f64,
    pub turn_off_ns: f64,
}

impl Config {
    pub fn embedded() -> Result<Config> {
        Config::parse(DEFAULT).context("the embedded default configuration")
    }

    pub fn read(path: &Path) -> Result<Config> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        Config::parse(&text).with_context(|| format!("configuration {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Config> {
        let config: Config = toml::from_str(text)?;
        config.validate()?;
        Ok(config)
    }

    fn validate(&self) -> Result<()> {
        // check the cells
        ensure!(!self.cells.is_empty(), "no cell is listed");
        for cell in &self.cells {
            crate::kit::check_name(cell)?;
            ensure!(self.settle.contains_key(cell), "cell {cell} has no [settle.{cell}] estimate");
        }

        // check the corners
        for corner in &self.corner {
            crate::kit::check_name(&corner.name)?;
            ensure!(
                within(corner.voltage, self.range.supply) && within(corner.temperature, self.range.temperature),
                "corner {} lies outside the fitted range",
                corner.name
            );
        }

        // check the ranges and sample
        for (what, range) in [("supply", self.range.supply), ("temperature", self.range.temperature)] {
            ensure!(range[0] < range[1], "the {what} range is empty");
        }
        for &supply in &self.sample.supplies {
            ensure!(within(supply, self.range.supply), "sample supply {supply} V lies outside the range");
        }
        for &temperature in &self.sample.temperatures {
            ensure!(
                within(temperature, self.range.temperature),
                "sample temperature {temperature} C lies outside the range"
            );
        }

        // check the unseen points
        ensure!(self.unseen.face_points <= self.unseen.points, "more face points than unseen points");
        if self.unseen.selection_seed == self.unseen.acceptance_seed {
            bail!("the selection and acceptance seeds of the unseen points must differ");
        }

        // check the AC biases
        ensure!(self.capacitance.ac_biases >= 2, "the AC capacitance needs at least two biases");
        Ok(())
    }

    /// Only the named cells, in the order of the configuration
    pub fn select(&self, cells: &[String]) -> Result<Vec<String>> {
        if cells.is_empty() {
            return Ok(self.cells.clone());
        }
        for cell in cells {
            ensure!(self.cells.contains(cell), "cell {cell} is not in the configuration");
        }
        Ok(self.cells.iter().filter(|cell| cells.contains(cell)).cloned().collect())
    }
}

fn within(value: f64, range: [f64; 2]) -> bool {
    value >= range[0] && value <= range[1]
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn embedded_default_reads() {
        println!("embedded default");
        let config = Config::embedded().unwrap();
        assert_eq!(config.cells, ["sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__mux2_4"]);
        assert_eq!(config.sample.supplies.len() * config.sample.temperatures.len(), 30);
    }

    #[test]
    fn faulty_configurations_fail() {
        println!("faulty configurations");
        let good = DEFAULT.to_string();
        let cases = [
            ("unknown key", good.replace("[range]", "[range]\ncolour = 1")),
            ("same seeds", good.replace("acceptance_seed = 3303", "acceptance_seed = 2202")),
            ("supply outside", good.replace("supplies = [1.60,", "supplies = [1.59,")),
            ("corner outside", good.replace("voltage = 1.80", "voltage = 1.96")),
            ("bad cell name", good.replace("\"sky130_fd_sc_hd__mux2_4\"]", "\"mux2;shell\"]")),
            ("garbled", good.replace("[fit]", "[fit")),
        ];
        for (what, text) in cases {
            assert!(Config::parse(&text).is_err(), "{what} was accepted");
        }
    }
}
