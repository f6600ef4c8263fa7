// Run configuration

use crate::criterion::{Criteria, Criterion};
use anyhow::{bail, ensure, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

pub const DEFAULT: &str = include_str!("../config/default.toml");

/// Sample points that every condition takes before any is drawn, the four
/// corners of the slew and load plane and one point on each edge
pub const FIXED_POINTS: usize = 8;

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
    pub disable: Disable,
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
    #[serde(default)]
    pub dense: Vec<Dense>,
    pub seed: u64,
}

/// Region of extra drawn points at some sample conditions and in part of the slew and load plane
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Dense {
    pub supplies: Vec<f64>,
    pub temperatures: Vec<f64>,
    pub per_condition: usize,
    /// Shares of the log slew range, from its low end, that the slews are drawn between
    pub slew_part: [f64; 2],
    /// Shares of the log load range that the loads are drawn between
    pub load_part: [f64; 2],
    /// Cells and arcs that take the points, every one where the list is empty
    #[serde(default)]
    pub cells: Vec<String>,
    #[serde(default)]
    pub arcs: Vec<String>,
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
    /// Fit each output slew as its square, too
    #[serde(default)]
    pub square_slews: bool,
    /// Shares of the input swing from whose crossing a delay that crosses zero is also fitted
    #[serde(default)]
    pub threshold_shares: Vec<f64>,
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
    /// Charge window lengths from the ramp's start, in ns
    pub windows_ns: Vec<f64>,
    pub ac_biases: usize,
}

/// Disable criterion of one edge as the configuration names it
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(rename_all = "lowercase", deny_unknown_fields)]
pub enum Named {
    Current(f64),
    Charge(f64),
    #[serde(rename = "start_charge")]
    StartCharge(f64),
}

/// Disable criteria: the one of each edge that `guts run` measures, and the candidates of the study
/// that must choose them
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Disable {
    pub zero_to_z: Named,
    pub one_to_z: Named,
    pub current_shares: Vec<f64>,
    pub charge_shares: Vec<f64>,
    /// Shares of the charge counted from the start of the input edge
    pub start_charge_shares: Vec<f64>,
    pub charge_window_ns: f64,
    /// Slews a decade of the continuity sweep
    pub sweep_per_decade: usize,
    /// Share of the write bound that a point of the sweep may depart from the local trend
    pub continuity_share: f64,
    /// Cells whose shipped disable tables choose the criteria
    pub study_cells: Vec<String>,
    /// Cells whose medians are reported beside the study, without a say in the choice
    #[serde(default)]
    pub report_cells: Vec<String>,
}

impl Disable {
    pub fn criterion(&self, named: Named) -> Criterion {
        match named {
            Named::Current(share) => Criterion::Current(share),
            Named::Charge(share) => Criterion::Charge { charge: share, window_ns: self.charge_window_ns },
            Named::StartCharge(share) => {
                Criterion::StartCharge { start_charge: share, window_ns: self.charge_window_ns }
            }
        }
    }

    /// The configured criterion of each edge
    pub fn criteria(&self) -> Criteria {
        Criteria { zero_to_z: vec![self.criterion(self.zero_to_z)], one_to_z: vec![self.criterion(self.one_to_z)] }
    }

    /// Every candidate, the shares of the current first
    pub fn candidates(&self) -> Vec<Criterion> {
        let current = self.current_shares.iter().map(|&share| Named::Current(share));
        let charge = self.charge_shares.iter().map(|&share| Named::Charge(share));
        let start_charge = self.start_charge_shares.iter().map(|&share| Named::StartCharge(share));
        current.chain(charge).chain(start_charge).map(|named| self.criterion(named)).collect()
    }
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
        ensure!(!self.cells.is_empty(), "cells: no cell is listed");
        for cell in &self.cells {
            crate::kit::check_name(cell).context("cells")?;
            ensure!(self.settle.contains_key(cell), "settle.{cell}: cell {cell} has no settling estimate");
        }

        // check the ranges
        for (key, [low, high]) in [("range.supply", self.range.supply), ("range.temperature", self.range.temperature)] {
            ensure!(low.is_finite() && high.is_finite(), "{key}: the range from {low} to {high} is not finite");
            if low > high {
                bail!("{key}: the minimum {low} is above the maximum {high}");
            }
            ensure!(low < high, "{key}: the range from {low} to {high} is empty");
        }

        // check the corners
        for corner in &self.corner {
            crate::kit::check_name(&corner.name).context("corner.name")?;
            ensure!(
                within(corner.voltage, self.range.supply),
                "corner {}: voltage {} V lies outside range.supply",
                corner.name,
                corner.voltage
            );
            ensure!(
                within(corner.temperature, self.range.temperature),
                "corner {}: temperature {} C lies outside range.temperature",
                corner.name,
                corner.temperature
            );
        }

        // check the sample
        for &supply in &self.sample.supplies {
            ensure!(within(supply, self.range.supply), "sample.supplies: {supply} V lies outside range.supply");
        }
        for &temperature in &self.sample.temperatures {
            ensure!(
                within(temperature, self.range.temperature),
                "sample.temperatures: {temperature} C lies outside range.temperature"
            );
        }

        // The models are queried and judged over the whole range, so the drawn points must reach
        // both of its ends.
        spans("sample.supplies", "V", &self.sample.supplies, "range.supply", self.range.supply)?;
        spans("sample.temperatures", "C", &self.sample.temperatures, "range.temperature", self.range.temperature)?;
        ensure!(
            self.sample.drawn_per_condition >= FIXED_POINTS,
            "sample.drawn_per_condition: {} is under the {FIXED_POINTS} fixed points that every condition takes",
            self.sample.drawn_per_condition
        );

        // check the dense regions
        for (index, dense) in self.sample.dense.iter().enumerate() {
            let key = format!("sample.dense[{index}]");
            ensure!(!dense.supplies.is_empty(), "{key}.supplies: no supply is listed");
            ensure!(!dense.temperatures.is_empty(), "{key}.temperatures: no temperature is listed");
            for &supply in &dense.supplies {
                ensure!(
                    self.sample.supplies.contains(&supply),
                    "{key}.supplies: {supply} V is not one of sample.supplies"
                );
            }
            for &temperature in &dense.temperatures {
                ensure!(
                    self.sample.temperatures.contains(&temperature),
                    "{key}.temperatures: {temperature} C is not one of sample.temperatures"
                );
            }
            for (part, [low, high]) in [("slew_part", dense.slew_part), ("load_part", dense.load_part)] {
                ensure!(
                    low >= 0.0 && low < high && high <= 1.0,
                    "{key}.{part}: [{low}, {high}] is not a rising pair of shares within [0, 1]"
                );
            }
            for cell in &dense.cells {
                crate::kit::check_name(cell).with_context(|| format!("{key}.cells"))?;
                ensure!(self.cells.contains(cell), "{key}.cells: {cell} is not one of the configured cells");
            }
            for arc in &dense.arcs {
                crate::kit::check_name(arc).with_context(|| format!("{key}.arcs"))?;
            }
        }

        // check the unseen points
        ensure!(
            self.unseen.points > 0,
            "unseen.points: no unseen point is drawn, so no basis could be judged on selection points"
        );
        ensure!(
            self.unseen.face_points <= self.unseen.points,
            "unseen.face_points: {} is more than the {} unseen.points",
            self.unseen.face_points,
            self.unseen.points
        );
        if self.unseen.selection_seed == self.unseen.acceptance_seed {
            bail!(
                "unseen.selection_seed and unseen.acceptance_seed are both {} and must differ",
                self.unseen.selection_seed
            );
        }

        // check the fit and Liberty bounds
        if self.fit.split_seed == self.fit.fold_seed {
            bail!("fit.split_seed and fit.fold_seed are both {} and must differ", self.fit.split_seed);
        }
        for (key, value) in [
            ("fit.use_relative", self.fit.use_relative),
            ("fit.use_absolute_ns", self.fit.use_absolute_ns),
            ("fit.write_relative", self.fit.write_relative),
            ("fit.write_absolute_ns", self.fit.write_absolute_ns),
            ("liberty.centre_relative", self.liberty.centre_relative),
            ("liberty.centre_absolute_ns", self.liberty.centre_absolute_ns),
        ] {
            ensure!(value.is_finite() && value >= 0.0, "{key}: the bound {value} is negative or not finite");
        }
        for (keys, relative, absolute) in [
            ("fit.use_relative and fit.use_absolute_ns", self.fit.use_relative, self.fit.use_absolute_ns),
            ("fit.write_relative and fit.write_absolute_ns", self.fit.write_relative, self.fit.write_absolute_ns),
            (
                "liberty.centre_relative and liberty.centre_absolute_ns",
                self.liberty.centre_relative,
                self.liberty.centre_absolute_ns,
            ),
        ] {
            ensure!(relative > 0.0 || absolute > 0.0, "{keys}: a bound that is zero in both parts allows nothing");
        }

        // The fit weights each value by the inverse of its write bound, which needs an absolute
        // part above zero for a value near zero.
        ensure!(
            self.fit.write_absolute_ns > 0.0,
            "fit.write_absolute_ns: the write bound needs an absolute part above zero, not {}",
            self.fit.write_absolute_ns
        );

        // A share of a half or more would count the delay from at or after the 50 % point.
        for &share in &self.fit.threshold_shares {
            ensure!(
                (0.0..0.5).contains(&share),
                "fit.threshold_shares: the share {share} of the input swing lies outside [0, 0.5)"
            );
        }

        // check the capacitance runs
        let slew = self.capacitance.slew;
        ensure!(slew > 0.0, "capacitance.slew: the slew {slew} ns is not above zero");
        ensure!(slew.is_finite(), "capacitance.slew: the slew {slew} ns is not finite");
        windows("capacitance.windows_ns", &self.capacitance.windows_ns)?;
        ensure!(
            self.capacitance.ac_biases >= 2,
            "capacitance.ac_biases: the AC capacitance needs at least two biases, not {}",
            self.capacitance.ac_biases
        );

        // check the disable criteria
        let disable = &self.disable;
        for (key, value) in disable
            .current_shares
            .iter()
            .map(|value| ("disable.current_shares", *value))
            .chain(disable.charge_shares.iter().map(|value| ("disable.charge_shares", *value)))
            .chain(disable.start_charge_shares.iter().map(|value| ("disable.start_charge_shares", *value)))
            .chain([("disable.zero_to_z", disable.criterion(disable.zero_to_z).share())])
            .chain([("disable.one_to_z", disable.criterion(disable.one_to_z).share())])
        {
            ensure!(value > 0.0 && value < 1.0, "{key}: the share {value} lies outside (0, 1)");
        }
        ensure!(
            disable.current_shares.len() + disable.charge_shares.len() + disable.start_charge_shares.len() >= 2,
            "disable.current_shares, charge_shares and start_charge_shares: the study needs two or more candidates"
        );
        for (key, shares) in [
            ("disable.current_shares", &disable.current_shares),
            ("disable.charge_shares", &disable.charge_shares),
            ("disable.start_charge_shares", &disable.start_charge_shares),
        ] {
            for (index, share) in shares.iter().enumerate() {
                ensure!(!shares[..index].contains(share), "{key}: {share} is listed twice");
            }
        }
        let window = disable.charge_window_ns;
        ensure!(
            window.is_finite() && window > 0.0,
            "disable.charge_window_ns: the window {window} ns is not above zero"
        );
        ensure!(
            disable.sweep_per_decade >= 2,
            "disable.sweep_per_decade: {} slews a decade is too few",
            disable.sweep_per_decade
        );
        let share = disable.continuity_share;
        ensure!(share.is_finite() && share > 0.0, "disable.continuity_share: {share} is not above zero");
        ensure!(!disable.study_cells.is_empty(), "disable.study_cells: no cell is listed");
        for (key, cells) in
            [("disable.study_cells", &disable.study_cells), ("disable.report_cells", &disable.report_cells)]
        {
            for cell in cells {
                crate::kit::check_name(cell).context(key)?;
                ensure!(self.settle.contains_key(cell), "{key}: cell {cell} has no settling estimate");
            }
        }
        let candidates = disable.candidates();
        for (key, named) in [("disable.zero_to_z", disable.zero_to_z), ("disable.one_to_z", disable.one_to_z)] {
            let criterion = disable.criterion(named);
            ensure!(candidates.contains(&criterion), "{key}: {criterion} is not one of the candidates");
        }

        // check the settling estimates
        for (cell, settle) in &self.settle {
            settling_time(&format!("settle.{cell}.fixed_ns"), settle.fixed_ns)?;
            settling_time(&format!("settle.{cell}.per_pf_ns"), settle.per_pf_ns)?;
            settling_time(&format!("settle.{cell}.turn_off_ns"), settle.turn_off_ns)?;
        }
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

fn settling_time(key: &str, value: f64) -> Result<()> {
    if value < 0.0 {
        bail!("{key}: the settling time {value} ns is negative");
    }
    ensure!(value.is_finite(), "{key}: the settling time {value} ns is not finite");
    Ok(())
}

/// Most charge window lengths of a capacitance run
pub const MOST_WINDOWS: usize = 16;

/// Refuse charge windows that do not grow from above zero, or more of them than `MOST_WINDOWS`
fn windows(key: &str, lengths: &[f64]) -> Result<()> {
    ensure!(
        (2..=MOST_WINDOWS).contains(&lengths.len()),
        "{key}: {} window lengths are listed, not 2 to {MOST_WINDOWS}",
        lengths.len()
    );
    for length in lengths {
        ensure!(
            length.is_finite() && *length > 0.0,
            "{key}: the window length {length} ns is not above zero and finite"
        );
    }
    for pair in lengths.windows(2) {
        ensure!(pair[1] > pair[0], "{key}: the window length {} ns does not follow {} ns upwards", pair[1], pair[0]);
    }
    Ok(())
}

/// Refuse an empty list of sample conditions, or one that does not reach both ends of its range
fn spans(key: &str, unit: &str, values: &[f64], range_key: &str, range: [f64; 2]) -> Result<()> {
    let low = values.iter().copied().reduce(f64::min).with_context(|| format!("{key}: no value is listed"))?;
    let high = values.iter().copied().reduce(f64::max).unwrap_or(low);
    ensure!(
        low == range[0] && high == range[1],
        "{key}: the sample reaches from {low} {unit} to {high} {unit}, short of {range_key} from {} {unit} to {} {unit}",
        range[0],
        range[1]
    );
    Ok(())
}

fn within(value: f64, range: [f64; 2]) -> bool {
    value >= range[0] && value <= range[1]
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The configuration with the line that begins with `start` replaced
    fn with_line(text: &str, start: &str, line: &str) -> String {
        assert!(text.lines().any(|known| known.starts_with(start)), "no line begins with {start}");
        text.lines().map(|known| if known.starts_with(start) { line } else { known }).collect::<Vec<_>>().join("\n")
    }

    #[test]
    fn embedded_default_reads() {
        println!("embedded default");
        let config = Config::embedded().unwrap();
        assert_eq!(
            config.cells,
            [
                "sky130_fd_sc_hd__ebufn_1",
                "sky130_fd_sc_hd__ebufn_8",
                "sky130_fd_sc_hd__einvp_2",
                "sky130_fd_sc_hd__einvn_4",
                "sky130_fd_sc_hd__mux2_4",
                "sky130_fd_sc_hd__a2bb2o_1"
            ]
        );
        assert_eq!(config.sample.supplies.len() * config.sample.temperatures.len(), 30);
    }

    #[test]
    fn start_charge_criterion_reads() {
        println!("a start charge criterion, counted over the configured window");
        let text = with_line(DEFAULT, "one_to_z = ", "one_to_z = { start_charge = 0.25 }");
        let config = Config::parse(&text).unwrap();
        let window_ns = config.disable.charge_window_ns;
        assert_eq!(config.disable.criteria().one_to_z, [Criterion::StartCharge { start_charge: 0.25, window_ns }]);
        assert!(config.disable.candidates().contains(&Criterion::StartCharge { start_charge: 0.25, window_ns }));
        assert_eq!(Criterion::StartCharge { start_charge: 0.25, window_ns }.to_string(), "start charge 25 %");
    }

    #[test]
    fn faulty_configurations_fail() {
        println!("faulty configurations, each refused with its key named");
        let good = DEFAULT.to_string();
        let added = format!("sample.dense[{}].cells", Config::embedded().unwrap().sample.dense.len());
        let cases = [
            ("unknown key", "colour", good.replace("[range]", "[range]\ncolour = 1")),
            ("garbled", "[fit", good.replace("[fit]", "[fit")),
            ("bad cell name", "cells", good.replace("\"sky130_fd_sc_hd__a2bb2o_1\"]", "\"a2bb2o;shell\"]")),
            (
                "cell without settling estimate",
                "settle.sky130_fd_sc_hd__mux2_4",
                good.replace("[settle.sky130_fd_sc_hd__mux2_4]", "[settle.sky130_fd_sc_hd__mux2_8]"),
            ),
            ("supply range reversed", "range.supply", good.replace("supply = [1.60, 1.95]", "supply = [1.95, 1.60]")),
            (
                "temperature minimum just above maximum",
                "range.temperature",
                good.replace("temperature = [-25.0, 100.0]", "temperature = [100.001, 100.0]"),
            ),
            (
                "empty temperature range",
                "range.temperature",
                good.replace("temperature = [-25.0, 100.0]", "temperature = [25.0, 25.0]"),
            ),
            ("corner voltage outside", "voltage", good.replace("voltage = 1.80", "voltage = 1.951")),
            (
                "corner temperature outside",
                "range.temperature",
                good.replace("temperature = 25.0", "temperature = 100.1"),
            ),
            ("supply outside", "sample.supplies", good.replace("supplies = [1.60,", "supplies = [1.599,")),
            ("infinite supply range", "range.supply", good.replace("supply = [1.60, 1.95]", "supply = [1.60, inf]")),
            (
                "infinite temperature range",
                "range.temperature",
                good.replace("temperature = [-25.0, 100.0]", "temperature = [-inf, 100.0]"),
            ),
            ("undefined supply", "sample.supplies", good.replace("supplies = [1.60,", "supplies = [nan, 1.60,")),
            ("undefined corner voltage", "range.supply", good.replace("voltage = 1.80", "voltage = nan")),
            (
                "empty supply list",
                "sample.supplies",
                good.replace("supplies = [1.60, 1.70, 1.80, 1.90, 1.95]", "supplies = []"),
            ),
            (
                "empty temperature list",
                "sample.temperatures",
                good.replace("temperatures = [-25.0, 0.0, 25.0, 50.0, 75.0, 100.0]", "temperatures = []"),
            ),
            (
                "supplies short of the range maximum",
                "sample.supplies",
                good.replace(
                    "supplies = [1.60, 1.70, 1.80, 1.90, 1.95]",
                    "supplies = [1.60, 1.70, 1.80, 1.90, 1.9499]",
                ),
            ),
            (
                "supplies short of the range minimum",
                "sample.supplies",
                good.replace(
                    "supplies = [1.60, 1.70, 1.80, 1.90, 1.95]",
                    "supplies = [1.6001, 1.70, 1.80, 1.90, 1.95]",
                ),
            ),
            (
                "temperatures short of the range minimum",
                "sample.temperatures",
                good.replace("temperatures = [-25.0, 0.0,", "temperatures = [-24.999, 0.0,"),
            ),
            (
                "temperatures short of the range maximum",
                "sample.temperatures",
                good.replace("75.0, 100.0]\ndrawn", "75.0, 99.999]\ndrawn"),
            ),
            ("no unseen points", "unseen.points", good.replace("points = 48", "points = 0")),
            (
                "temperature outside",
                "sample.temperatures",
                good.replace("temperatures = [-25.0,", "temperatures = [-25.1,"),
            ),
            (
                "seven drawn points",
                "sample.drawn_per_condition",
                good.replace("drawn_per_condition = 24", "drawn_per_condition = 7"),
            ),
            (
                "dense supply off the sample",
                "sample.dense[0].supplies",
                good.replace("supplies = [1.90, 1.95]", "supplies = [1.90, 1.94]"),
            ),
            (
                "dense temperature off the sample",
                "sample.dense[0].temperatures",
                good.replace("temperatures = [75.0, 100.0]", "temperatures = [75.0, 99.0]"),
            ),
            ("dense region without supplies", "sample.dense[0].supplies", good.replace("supplies = [1.90, 1.95]", "supplies = []")),
            (
                "dense slew part that does not rise",
                "sample.dense[0].slew_part",
                good.replace("slew_part = [0.5, 1.0]", "slew_part = [0.5, 0.5]"),
            ),
            (
                "dense slew part above one",
                "sample.dense[0].slew_part",
                good.replace("slew_part = [0.5, 1.0]", "slew_part = [0.5, 1.001]"),
            ),
            (
                "dense load part below zero",
                "sample.dense[0].load_part",
                good.replace("load_part = [0.0, 1.0]", "load_part = [-0.001, 1.0]"),
            ),
            (
                "dense load part not a number",
                "sample.dense[0].load_part",
                good.replace("load_part = [0.0, 1.0]", "load_part = [nan, 1.0]"),
            ),
            (
                "dense part of one share",
                "slew_part",
                good.replace("slew_part = [0.5, 1.0]", "slew_part = [0.5]"),
            ),
            (
                "dense count as text",
                "per_condition",
                good.replace("per_condition = 12", "per_condition = \"twelve\""),
            ),
            ("dense region as one table", "sample.dense", good.replace("[[sample.dense]]", "[sample.dense]")),
            (
                "added dense region naming a garbled cell",
                added.as_str(),
                good.replace(
                    "[unseen]",
                    "[[sample.dense]]\nsupplies = [1.95]\ntemperatures = [100.0]\nper_condition = 2\nslew_part = [0.0, 0.5]\nload_part = [0.0, 0.2]\ncells = [\"sky130_fd_sc_hd__einvp_2;shell\"]\n\n[unseen]",
                ),
            ),
            (
                "added dense region naming a cell that is not configured",
                added.as_str(),
                good.replace(
                    "[unseen]",
                    "[[sample.dense]]\nsupplies = [1.95]\ntemperatures = [100.0]\nper_condition = 2\nslew_part = [0.0, 0.5]\nload_part = [0.0, 0.2]\ncells = [\"sky130_fd_sc_hd__einvp_4\"]\n\n[unseen]",
                ),
            ),
            (
                "dense region naming a garbled arc",
                "sample.dense[0].arcs",
                good.replace("load_part = [0.0, 1.0]", "load_part = [0.0, 1.0]\narcs = [\"A Z\"]"),
            ),
            ("face points above points", "unseen.face_points", good.replace("face_points = 16", "face_points = 49")),
            (
                "same unseen seeds",
                "unseen.selection_seed",
                good.replace("acceptance_seed = 3303", "acceptance_seed = 2202"),
            ),
            (
                "disable share of one",
                "disable.zero_to_z",
                with_line(&good, "zero_to_z = ", "zero_to_z = { current = 1.0 }"),
            ),
            (
                "disable criterion not a candidate",
                "disable.one_to_z",
                with_line(&good, "one_to_z = ", "one_to_z = { current = 0.15 }"),
            ),
            (
                "charge criterion not a candidate",
                "disable.one_to_z",
                with_line(&good, "one_to_z = ", "one_to_z = { charge = 0.05 }"),
            ),
            (
                "disable criterion of no kind",
                "zero_to_z = { voltage",
                with_line(&good, "zero_to_z = ", "zero_to_z = { voltage = 0.5 }"),
            ),
            (
                "disable candidate of zero",
                "disable.current_shares",
                good.replace("current_shares = [0.03,", "current_shares = [0.0, 0.03,"),
            ),
            (
                "charge candidate twice",
                "disable.charge_shares",
                with_line(&good, "charge_shares = ", "charge_shares = [0.1, 0.1, 0.5]"),
            ),
            (
                "start charge candidate twice",
                "disable.start_charge_shares",
                with_line(&good, "start_charge_shares = ", "start_charge_shares = [0.5, 0.5]"),
            ),
            (
                "start charge candidate of one",
                "disable.start_charge_shares",
                with_line(&good, "start_charge_shares = ", "start_charge_shares = [0.5, 1.0]"),
            ),
            (
                "start charge criterion not a candidate",
                "disable.zero_to_z",
                with_line(&good, "zero_to_z = ", "zero_to_z = { start_charge = 0.3 }"),
            ),
            (
                "charge window of zero",
                "disable.charge_window_ns",
                good.replace("charge_window_ns = 2.5", "charge_window_ns = 0.0"),
            ),
            (
                "sweep of one slew a decade",
                "disable.sweep_per_decade",
                good.replace("sweep_per_decade = 20", "sweep_per_decade = 1"),
            ),
            (
                "continuity share of zero",
                "disable.continuity_share",
                good.replace("continuity_share = 0.5", "continuity_share = 0.0"),
            ),
            (
                "report cell without settling estimate",
                "disable.report_cells",
                good.replace(
                    "report_cells = [\"sky130_fd_sc_hd__einvp_2\"",
                    "report_cells = [\"sky130_fd_sc_hd__einvp_1\"",
                ),
            ),
            (
                "threshold share at the 50 % point",
                "fit.threshold_shares",
                good.replace("threshold_shares = [0.2, 0.3, 0.4]", "threshold_shares = [0.2, 0.5]"),
            ),
            (
                "negative threshold share",
                "fit.threshold_shares",
                good.replace("threshold_shares = [0.2, 0.3, 0.4]", "threshold_shares = [-0.001]"),
            ),
            (
                "threshold share not a number",
                "fit.threshold_shares",
                good.replace("threshold_shares = [0.2, 0.3, 0.4]", "threshold_shares = [nan]"),
            ),
            ("square slews as text", "square_slews", good.replace("square_slews = true", "square_slews = \"yes\"")),
            ("same fit seeds", "fit.split_seed", good.replace("fold_seed = 5505", "fold_seed = 4404")),
            ("negative use bound", "fit.use_relative", good.replace("use_relative = 0.05", "use_relative = -0.001")),
            (
                "infinite use bound",
                "fit.use_absolute_ns",
                good.replace("use_absolute_ns = 0.002", "use_absolute_ns = inf"),
            ),
            (
                "undefined write bound",
                "fit.write_relative",
                good.replace("write_relative = 0.03", "write_relative = nan"),
            ),
            (
                "negative write bound",
                "fit.write_absolute_ns",
                good.replace("write_absolute_ns = 0.0012", "write_absolute_ns = -0.0001"),
            ),
            (
                "both use bound parts zero",
                "fit.use_relative and fit.use_absolute_ns",
                good.replace("use_relative = 0.05", "use_relative = 0.0")
                    .replace("use_absolute_ns = 0.002", "use_absolute_ns = 0.0"),
            ),
            (
                "both write bound parts zero",
                "fit.write_relative and fit.write_absolute_ns",
                good.replace("write_relative = 0.03", "write_relative = 0.0")
                    .replace("write_absolute_ns = 0.0012", "write_absolute_ns = 0.0"),
            ),
            (
                "write bound without an absolute part",
                "fit.write_absolute_ns",
                good.replace("write_absolute_ns = 0.0012", "write_absolute_ns = 0.0"),
            ),
            (
                "both centre bound parts zero",
                "liberty.centre_relative and liberty.centre_absolute_ns",
                good.replace("centre_relative = 0.01", "centre_relative = 0.0")
                    .replace("centre_absolute_ns = 0.0004", "centre_absolute_ns = 0.0"),
            ),
            (
                "negative centre bound",
                "liberty.centre_relative",
                good.replace("centre_relative = 0.01", "centre_relative = -0.001"),
            ),
            (
                "infinite centre bound",
                "liberty.centre_absolute_ns",
                good.replace("centre_absolute_ns = 0.0004", "centre_absolute_ns = -inf"),
            ),
            ("zero capacitance slew", "capacitance.slew", good.replace("slew = 0.1224745", "slew = 0.0")),
            (
                "one charge window",
                "capacitance.windows_ns",
                good.replace("windows_ns = [1.0, 10.0, 100.0, 1.0e3, 1.0e4, 1.0e5, 1.0e6, 1.0e7, 1.0e8]", "windows_ns = [1.0]"),
            ),
            (
                "charge windows out of order",
                "capacitance.windows_ns",
                good.replace("windows_ns = [1.0, 10.0,", "windows_ns = [10.0, 10.0,"),
            ),
            (
                "a charge window of zero",
                "capacitance.windows_ns",
                good.replace("windows_ns = [1.0, 10.0,", "windows_ns = [0.0, 10.0,"),
            ),
            (
                "an infinite charge window",
                "capacitance.windows_ns",
                good.replace("1.0e7, 1.0e8]", "1.0e7, inf]"),
            ),
            (
                "seventeen charge windows",
                "capacitance.windows_ns",
                good.replace("1.0e7, 1.0e8]", "1.0e7, 1.0e8, 2e8, 3e8, 4e8, 5e8, 6e8, 7e8, 8e8, 9e8]"),
            ),
            ("one AC bias", "capacitance.ac_biases", good.replace("ac_biases = 7", "ac_biases = 1")),
            (
                "negative fixed settle",
                "settle.sky130_fd_sc_hd__ebufn_1.fixed_ns",
                good.replace("fixed_ns = 0.5", "fixed_ns = -0.001"),
            ),
            (
                "negative settle per pF",
                "settle.sky130_fd_sc_hd__mux2_4.per_pf_ns",
                good.replace("per_pf_ns = 12.0", "per_pf_ns = -0.001"),
            ),
            (
                "negative turn-off settle",
                "settle.sky130_fd_sc_hd__ebufn_1.turn_off_ns",
                good.replacen("turn_off_ns = 0.3", "turn_off_ns = -0.001", 1),
            ),
        ];
        for (what, key, text) in cases {
            assert_ne!(text, good, "{what} changed nothing");
            let error = match Config::parse(&text) {
                Ok(_) => panic!("{what} was accepted"),
                Err(error) => format!("{error:#}"),
            };
            println!("  {what}: {}", error.lines().last().unwrap_or(""));
            assert!(error.contains(key), "{what}: the message does not name {key}: {error}");
        }
    }

    #[test]
    fn values_at_the_limits_are_accepted() {
        println!("values exactly at each numeric limit");
        let good = DEFAULT.to_string();
        let cases = [
            ("eight drawn points", good.replace("drawn_per_condition = 24", "drawn_per_condition = 8")),
            ("no dense points", good.replace("per_condition = 12", "per_condition = 0")),
            ("dense slews over the whole range", good.replace("slew_part = [0.5, 1.0]", "slew_part = [0.0, 1.0]")),
            ("dense slews in a sliver", good.replace("slew_part = [0.5, 1.0]", "slew_part = [0.5, 0.5000001]")),
            (
                "without the first dense region",
                good.replace(
                    "[[sample.dense]]\nsupplies = [1.90, 1.95]\ntemperatures = [75.0, 100.0]\nper_condition = 12\nslew_part = [0.5, 1.0]\nload_part = [0.0, 1.0]\n",
                    "",
                ),
            ),
            ("threshold share at the ramp start", good.replace("threshold_shares = [0.2, 0.3, 0.4]", "threshold_shares = [0.0]")),
            (
                "threshold share just under the 50 % point",
                good.replace("threshold_shares = [0.2, 0.3, 0.4]", "threshold_shares = [0.4999]"),
            ),
            (
                "no target forms",
                good.replace("square_slews = true\n", "").replace("threshold_shares = [0.2, 0.3, 0.4]\n", ""),
            ),
            ("zero use bound part", good.replace("use_relative = 0.05", "use_relative = 0.0")),
            ("zero absolute use bound part", good.replace("use_absolute_ns = 0.002", "use_absolute_ns = 0.0")),
            ("zero relative write bound part", good.replace("write_relative = 0.03", "write_relative = 0.0")),
            ("least absolute write bound", good.replace("write_absolute_ns = 0.0012", "write_absolute_ns = 1e-9")),
            ("zero centre bound part", good.replace("centre_absolute_ns = 0.0004", "centre_absolute_ns = 0.0")),
            (
                "sample at the range ends only",
                good.replace("supplies = [1.60, 1.70, 1.80, 1.90, 1.95]", "supplies = [1.95, 1.60]")
                    .replace("supplies = [1.90, 1.95]", "supplies = [1.95]")
                    .replace("supplies = [1.60, 1.80, 1.95]", "supplies = [1.60]"),
            ),
            (
                "one unseen point",
                good.replace("points = 48", "points = 1").replace("face_points = 16", "face_points = 1"),
            ),
            (
                "two charge windows",
                good.replace("windows_ns = [1.0, 10.0, 100.0, 1.0e3, 1.0e4, 1.0e5, 1.0e6, 1.0e7, 1.0e8]", "windows_ns = [1.0, 1.0e8]"),
            ),
            (
                "sixteen charge windows",
                good.replace("1.0e7, 1.0e8]", "1.0e7, 1.0e8, 2e8, 3e8, 4e8, 5e8, 6e8, 7e8]"),
            ),
            ("zero turn-off settle", good.replacen("turn_off_ns = 0.3", "turn_off_ns = 0.0", 1)),
            ("corner at the supply maximum", good.replace("voltage = 1.80", "voltage = 1.95")),
        ];
        for (what, text) in cases {
            println!("  {what}");
            assert_ne!(text, good, "{what} changed nothing");
            Config::parse(&text).unwrap_or_else(|error| panic!("{what} was refused: {error:#}"));
        }
    }
}
