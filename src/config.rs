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

/// Most runs that one `guts run` may plan
pub const MOST_RUNS: usize = 1_000_000;

/// Most drawn points of one condition, of one dense region at one condition, and unseen points of
/// one arc. Sampling checks every new point against those before it, so each is kept well under
/// the run limit.
pub const MOST_POINTS: usize = 10_000;

/// Most points on a written table axis
pub const MOST_TABLE_POINTS: usize = 256;

/// Most biases of the AC capacitance and slews a decade of the disable sweep
pub const MOST_BIASES: usize = 100;
pub const MOST_SWEEP_PER_DECADE: usize = 100;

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

/// Process, temperature and supply that a corner's name states, as in tt_025C_1v80 or ss_n40C_1v60
#[derive(Debug, Clone, PartialEq)]
pub struct CornerName {
    pub process: String,
    /// C
    pub temperature: i64,
    /// Hundredths of a volt
    pub supply: u64,
}

impl CornerName {
    pub fn parse(name: &str) -> Result<CornerName> {
        let garbled = || format!("{name} is not a corner name of the form tt_025C_1v80 or ss_n40C_1v60");
        let fields: Vec<&str> = name.split('_').collect();
        let [process, temperature, supply] = fields[..] else { bail!(garbled()) };

        // read the process
        ensure!(!process.is_empty() && process.bytes().all(|byte| byte.is_ascii_lowercase()), garbled());

        // read the temperature, n for a minus sign
        let degrees = temperature.strip_suffix('C').with_context(garbled)?;
        let (sign, digits) = match degrees.strip_prefix('n') {
            Some(digits) => (-1, digits),
            None => (1, degrees),
        };
        ensure!(!digits.is_empty() && digits.bytes().all(|byte| byte.is_ascii_digit()), garbled());
        let temperature = sign * digits.parse::<i64>().with_context(garbled)?;

        // read the supply, v for the decimal point
        let (volts, hundredths) = supply.split_once('v').with_context(garbled)?;
        let digits = |text: &str| !text.is_empty() && text.bytes().all(|byte| byte.is_ascii_digit());
        ensure!(digits(volts) && digits(hundredths) && hundredths.len() == 2, garbled());
        let supply = volts
            .parse::<u64>()
            .ok()
            .and_then(|volts| volts.checked_mul(100)?.checked_add(hundredths.parse().ok()?))
            .with_context(garbled)?;

        // Refuse another spelling of the same figures (25C, n040C, 01v80), so that one corner has
        // one name.
        let parsed = CornerName { process: process.to_string(), temperature, supply };
        ensure!(parsed.to_string() == name, "{}, which is spelled {parsed}", garbled());
        Ok(parsed)
    }
}

impl std::fmt::Display for CornerName {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        let temperature = match self.temperature {
            degrees if degrees < 0 => format!("n{:02}", -degrees),
            degrees => format!("{degrees:03}"),
        };
        write!(formatter, "{}_{temperature}C_{}v{:02}", self.process, self.supply / 100, self.supply % 100)
    }
}

impl Corner {
    /// Refuse a name that states another process, temperature or supply than the corner's
    fn check_name(&self, index: usize) -> Result<()> {
        let named = CornerName::parse(&self.name).with_context(|| format!("corner[{index}].name"))?;
        let name = &self.name;
        ensure!(
            named.process == self.process,
            "corner[{index}].process: {name} names process {}, but the corner has process {}",
            named.process,
            self.process
        );
        ensure!(
            named.temperature as f64 == self.temperature,
            "corner[{index}].temperature: {name} names {} C, but the corner has temperature {} C",
            named.temperature,
            self.temperature
        );
        ensure!(
            named.supply as f64 / 100.0 == self.voltage,
            "corner[{index}].voltage: {name} names {} V, but the corner has voltage {} V",
            named.supply as f64 / 100.0,
            self.voltage
        );
        Ok(())
    }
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
        once("cells", &self.cells)?;

        // check the ranges
        for (key, [low, high]) in [("range.supply", self.range.supply), ("range.temperature", self.range.temperature)] {
            ensure!(low.is_finite() && high.is_finite(), "{key}: the range from {low} to {high} is not finite");
            if low > high {
                bail!("{key}: the minimum {low} is above the maximum {high}");
            }
            ensure!(low < high, "{key}: the range from {low} to {high} is empty");
        }

        // check the corners
        for (index, corner) in self.corner.iter().enumerate() {
            crate::kit::check_name(&corner.name).with_context(|| format!("corner[{index}].name"))?;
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
            corner.check_name(index)?;
        }
        let names: Vec<String> = self.corner.iter().map(|corner| corner.name.clone()).collect();
        once("corner.name", &names)?;
        ensure!(
            names.contains(&self.reference_corner),
            "reference_corner: {} is not a configured corner, which are {}",
            self.reference_corner,
            if names.is_empty() { "none".to_string() } else { names.join(", ") }
        );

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

        once("disable.study_cells", &disable.study_cells)?;
        once("disable.report_cells", &disable.report_cells)?;
        for cell in &disable.report_cells {
            ensure!(
                !disable.study_cells.contains(cell),
                "disable.report_cells: {cell} is also one of disable.study_cells"
            );
        }

        // check the settling estimates
        for (cell, settle) in &self.settle {
            ensure!(
                self.cells.contains(cell) || disable.study_cells.contains(cell) || disable.report_cells.contains(cell),
                "settle.{cell}: {cell} is neither a configured cell nor a study or report cell of the disable study"
            );
            settling_time(&format!("settle.{cell}.fixed_ns"), settle.fixed_ns)?;
            settling_time(&format!("settle.{cell}.per_pf_ns"), settle.per_pf_ns)?;
            settling_time(&format!("settle.{cell}.turn_off_ns"), settle.turn_off_ns)?;
        }

        // check the counts
        let mut counts = vec![
            ("sample.drawn_per_condition".to_string(), self.sample.drawn_per_condition, MOST_POINTS),
            ("unseen.points".to_string(), self.unseen.points, MOST_POINTS),
            ("liberty.max_points".to_string(), self.liberty.max_points, MOST_TABLE_POINTS),
            ("capacitance.ac_biases".to_string(), self.capacitance.ac_biases, MOST_BIASES),
            ("disable.sweep_per_decade".to_string(), disable.sweep_per_decade, MOST_SWEEP_PER_DECADE),
        ];
        for (index, dense) in self.sample.dense.iter().enumerate() {
            counts.push((format!("sample.dense[{index}].per_condition"), dense.per_condition, MOST_POINTS));
        }
        for (key, count, most) in counts {
            ensure!(count <= most, "{key}: {count} is above the limit of {most}");
        }
        self.check_runs()
    }

    /// Refuse a configuration whose `guts run` of every cell would plan more than MOST_RUNS runs.
    /// The figure counts the points of one arc of each cell with one side state, without the
    /// shipped grid and the dense regions that name arcs, because those need the kit. The plan
    /// counts the rest before it draws a point.
    fn check_runs(&self) -> Result<()> {
        // count the points of one arc of each cell
        let mut parts = [("sample.drawn_per_condition", 0u64), ("sample.dense", 0u64), ("unseen.points", 0u64)];
        for cell in &self.cells {
            for &supply in &self.sample.supplies {
                for &temperature in &self.sample.temperatures {
                    parts[0].1 += self.sample.drawn_per_condition as u64;
                    for dense in &self.sample.dense {
                        let here = dense.supplies.contains(&supply) && dense.temperatures.contains(&temperature);
                        let every_arc = dense.arcs.is_empty() && (dense.cells.is_empty() || dense.cells.contains(cell));
                        if here && every_arc {
                            parts[1].1 += dense.per_condition as u64;
                        }
                    }
                }
            }
            parts[2].1 += self.unseen.points as u64;
        }

        // name the largest part
        let total: u64 = parts.iter().map(|(_, count)| count).sum();
        let key = largest(&parts);
        ensure!(
            total <= MOST_RUNS as u64,
            "{key}: a guts run of the {} configured cells at {} sample conditions plans at least {total} runs, above the limit of {MOST_RUNS}",
            self.cells.len(),
            self.sample.supplies.len() * self.sample.temperatures.len()
        );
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

/// Key of the largest count, the first of equal ones
fn largest<'a>(parts: &[(&'a str, u64)]) -> &'a str {
    let mut best = parts[0];
    for &part in &parts[1..] {
        if part.1 > best.1 {
            best = part;
        }
    }
    best.0
}

/// Refuse a list that names an entry twice
fn once(key: &str, names: &[String]) -> Result<()> {
    for (index, name) in names.iter().enumerate() {
        ensure!(!names[..index].contains(name), "{key}: {name} is listed twice");
    }
    Ok(())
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

    /// The configuration of the four drivers alone, with the given drawn and unseen points. Its
    /// least run count is 4 cells of 30 sample conditions by the drawn points, the first dense
    /// region's 12 points at 4 conditions and the unseen points.
    fn drivers(drawn: usize, unseen: usize) -> String {
        let text = DEFAULT
            .replace(", \"sky130_fd_sc_hd__mux2_4\", \"sky130_fd_sc_hd__a2bb2o_1\"]", "]")
            .replace(", \"sky130_fd_sc_hd__mux2_4\"]", "]")
            .replace("drawn_per_condition = 24", &format!("drawn_per_condition = {drawn}"))
            .replace("points = 48", &format!("points = {unseen}"));
        let (kept, _) = text.split_once("[settle.sky130_fd_sc_hd__a2bb2o_1]").unwrap();
        kept.to_string()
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
    fn corner_names_are_read_strictly() {
        println!("corner names: process, temperature with n for a minus sign, supply with v for the point");
        for (name, process, temperature, supply) in [
            ("tt_025C_1v80", "tt", 25, 180),
            ("ss_n40C_1v60", "ss", -40, 160),
            ("ff_100C_1v95", "ff", 100, 195),
            ("ss_100C_1v40", "ss", 100, 140),
            ("tt_000C_0v05", "tt", 0, 5),
            ("ff_n05C_12v00", "ff", -5, 1200),
        ] {
            let parsed = CornerName::parse(name).unwrap();
            assert_eq!(parsed, CornerName { process: process.into(), temperature, supply }, "{name}");
            assert_eq!(parsed.to_string(), name);
        }
        for name in [
            "",
            "tt",
            "tt_025C",
            "tt_025C_1v80_x",
            "TT_025C_1v80",
            "t1_025C_1v80",
            "_025C_1v80",
            "tt_025F_1v80",
            "tt_025_1v80",
            "tt_25C_1v80",
            "tt_0025C_1v80",
            "tt_n040C_1v80",
            "tt_n00C_1v80",
            "tt_nC_1v80",
            "tt_m40C_1v80",
            "tt_025C_1v8",
            "tt_025C_1v800",
            "tt_025C_01v80",
            "tt_025C_1.80",
            "tt_025C_1p80",
            "tt_025C_v80",
            "tt_025C_1v",
            "tt_025C_184467440737095517v00",
            "tt_n9223372036854775808C_1v80",
        ] {
            let result = CornerName::parse(name);
            println!(
                "  {name:?}: {}",
                result.as_ref().map(ToString::to_string).unwrap_or_else(|error| error.to_string())
            );
            assert!(result.is_err(), "{name}");
        }
    }

    #[test]
    fn the_largest_count_is_named() {
        println!("run count: the largest part is named, unequal parts in both orders, the first of equal ones");
        assert_eq!(largest(&[("drawn", 2), ("unseen", 3)]), "unseen");
        assert_eq!(largest(&[("unseen", 3), ("drawn", 2)]), "unseen");
        assert_eq!(largest(&[("drawn", 3), ("dense", 1), ("unseen", 2)]), "drawn");
        assert_eq!(largest(&[("drawn", 2), ("unseen", 2)]), "drawn");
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
            (
                "infinite supply range",
                "range.supply: the range from 1.6 to inf is not finite",
                good.replace("supply = [1.60, 1.95]", "supply = [1.60, inf]"),
            ),
            (
                "infinite temperature range",
                "range.temperature: the range from -inf to 100 is not finite",
                good.replace("temperature = [-25.0, 100.0]", "temperature = [-inf, 100.0]"),
            ),
            (
                "undefined supply range",
                "range.supply: the range from NaN to 1.95 is not finite",
                good.replace("supply = [1.60, 1.95]", "supply = [nan, 1.95]"),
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
            (
                "corner process other than its name",
                "corner[0].process: tt_025C_1v80 names process tt, but the corner has process ss",
                good.replace("process = \"tt\"", "process = \"ss\""),
            ),
            (
                "corner temperature other than its name",
                "corner[0].temperature: tt_025C_1v80 names 25 C, but the corner has temperature 100 C",
                good.replace("temperature = 25.0", "temperature = 100.0"),
            ),
            (
                "corner voltage other than its name",
                "corner[0].voltage: tt_025C_1v80 names 1.8 V, but the corner has voltage 1.6 V",
                good.replace("voltage = 1.80", "voltage = 1.60"),
            ),
            (
                "corner voltage just off its name",
                "corner[0].voltage",
                good.replace("voltage = 1.80", "voltage = 1.8000001"),
            ),
            (
                "corner named for another supply and temperature",
                "corner[0].temperature",
                good.replace("voltage = 1.80", "voltage = 1.60").replace("temperature = 25.0", "temperature = 100.0"),
            ),
            (
                "corner above zero named under it",
                "corner[0].temperature: tt_n25C_1v80 names -25 C, but the corner has temperature 25 C",
                good.replace("tt_025C_1v80", "tt_n25C_1v80"),
            ),
            (
                "corner under zero named above it",
                "corner[0].temperature: tt_025C_1v80 names 25 C, but the corner has temperature -25 C",
                good.replace("temperature = 25.0", "temperature = -25.0"),
            ),
            (
                "corner name without its supply",
                "corner[0].name: tt_025C is not a corner name",
                good.replace("tt_025C_1v80", "tt_025C"),
            ),
            (
                "corner name with an unpadded temperature",
                "corner[0].name: tt_25C_1v80 is not a corner name of the form tt_025C_1v80 or ss_n40C_1v60, which is spelled tt_025C_1v80",
                good.replace("tt_025C_1v80", "tt_25C_1v80"),
            ),
            ("corner name with a garbled character", "corner[0].name", good.replace("\"tt_025C_1v80\"\nprocess", "\"tt_025C_1v80;x\"\nprocess")),
            (
                "corner listed twice",
                "corner.name: tt_025C_1v80 is listed twice",
                good.replace(
                    "\n[range]",
                    "\n[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvoltage = 1.80\ntemperature = 25.0\n\n[range]",
                ),
            ),
            (
                "reference corner that is not configured",
                "reference_corner: tt_100C_1v80 is not a configured corner, which are tt_025C_1v80",
                good.replace("reference_corner = \"tt_025C_1v80\"", "reference_corner = \"tt_100C_1v80\""),
            ),
            (
                "no corner",
                "reference_corner: tt_025C_1v80 is not a configured corner, which are none",
                good.replace("[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvoltage = 1.80\ntemperature = 25.0\n", "corner = []\n")
                    .replace("corner = []\n", "")
                    .replace("reference_corner = \"tt_025C_1v80\"", "reference_corner = \"tt_025C_1v80\"\ncorner = []"),
            ),
            (
                "cell listed twice",
                "cells: sky130_fd_sc_hd__ebufn_8 is listed twice",
                good.replace("\"sky130_fd_sc_hd__a2bb2o_1\"]", "\"sky130_fd_sc_hd__a2bb2o_1\", \"sky130_fd_sc_hd__ebufn_8\"]"),
            ),
            (
                "settling estimate of a cell that is not configured",
                "settle.sky130_fd_sc_hd__ebufn_2: sky130_fd_sc_hd__ebufn_2 is neither a configured cell",
                format!("{good}\n[settle.sky130_fd_sc_hd__ebufn_2]\nfixed_ns = 0.5\nper_pf_ns = 80.0\nturn_off_ns = 0.3\n"),
            ),
            (
                "study cell listed twice",
                "disable.study_cells: sky130_fd_sc_hd__ebufn_1 is listed twice",
                with_line(
                    &good,
                    "study_cells = ",
                    "study_cells = [\"sky130_fd_sc_hd__ebufn_1\", \"sky130_fd_sc_hd__ebufn_8\", \"sky130_fd_sc_hd__ebufn_1\"]",
                ),
            ),
            (
                "report cell listed twice",
                "disable.report_cells: sky130_fd_sc_hd__einvn_4 is listed twice",
                with_line(
                    &good,
                    "report_cells = ",
                    "report_cells = [\"sky130_fd_sc_hd__einvp_2\", \"sky130_fd_sc_hd__einvn_4\", \"sky130_fd_sc_hd__einvn_4\"]",
                ),
            ),
            (
                "report cell that is a study cell",
                "disable.report_cells: sky130_fd_sc_hd__ebufn_8 is also one of disable.study_cells",
                with_line(&good, "report_cells = ", "report_cells = [\"sky130_fd_sc_hd__einvp_2\", \"sky130_fd_sc_hd__ebufn_8\"]"),
            ),
            (
                "a single disable candidate",
                "disable.current_shares, charge_shares and start_charge_shares: the study needs two or more candidates",
                with_line(&good, "current_shares = ", "current_shares = [0.04]")
                    .replace("one_to_z = { charge = 0.5 }", "one_to_z = { current = 0.04 }")
                    .replace("charge_shares = [0.1, 0.25, 0.5, 0.75, 0.9]", "charge_shares = []"),
            ),
            (
                "drawn points of the probe",
                "sample.drawn_per_condition: 100000000000 is above the limit of 10000",
                good.replace("drawn_per_condition = 24", "drawn_per_condition = 100000000000"),
            ),
            (
                "drawn points past the limit",
                "sample.drawn_per_condition: 10001 is above the limit of 10000",
                drivers(8330, 48).replace("drawn_per_condition = 8330", "drawn_per_condition = 10001"),
            ),
            ("unseen points past the limit", "unseen.points: 10001 is above the limit of 10000", good.replace("points = 48", "points = 10001")),
            (
                "dense points past the limit",
                "sample.dense[0].per_condition: 10001 is above the limit of 10000",
                good.replace("per_condition = 12", "per_condition = 10001"),
            ),
            (
                "table points past the limit",
                "liberty.max_points: 257 is above the limit of 256",
                good.replace("max_points = 32", "max_points = 257"),
            ),
            ("AC biases past the limit", "capacitance.ac_biases: 101 is above the limit of 100", good.replace("ac_biases = 7", "ac_biases = 101")),
            (
                "sweep slews past the limit",
                "disable.sweep_per_decade: 101 is above the limit of 100",
                good.replace("sweep_per_decade = 20", "sweep_per_decade = 101"),
            ),
            (
                "runs just past the limit",
                "sample.drawn_per_condition: a guts run of the 4 configured cells at 30 sample conditions plans at least 1000004 runs, above the limit of 1000000",
                drivers(8330, 53),
            ),
            (
                "runs of the default sample past the limit",
                "sample.drawn_per_condition: a guts run of the 6 configured cells at 30 sample conditions plans at least",
                good.replace("drawn_per_condition = 24", "drawn_per_condition = 6000"),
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
            (
                "corner at the supply maximum",
                good.replace("tt_025C_1v80", "tt_025C_1v95").replace("voltage = 1.80", "voltage = 1.95"),
            ),
            (
                "corner at a temperature under zero",
                good.replace("tt_025C_1v80", "tt_n25C_1v80").replace("temperature = 25.0", "temperature = -25.0"),
            ),
            (
                "second corner",
                good.replace(
                    "\n[range]",
                    "\n[[corner]]\nname = \"tt_100C_1v95\"\nprocess = \"tt\"\nvoltage = 1.95\ntemperature = 100.0\n\n[range]",
                ),
            ),
            ("most unseen points", good.replace("points = 48", "points = 10000")),
            ("most dense points", good.replace("per_condition = 12", "per_condition = 10000")),
            ("most table points", good.replace("max_points = 32", "max_points = 256")),
            ("most AC biases", good.replace("ac_biases = 7", "ac_biases = 100")),
            ("most sweep slews", good.replace("sweep_per_decade = 20", "sweep_per_decade = 100")),
            (
                "most drawn points at the four range corners",
                {
                    let (start, _) = good.split_once("[[sample.dense]]").unwrap();
                    let (_, end) = good.split_once("[unseen]").unwrap();
                    format!("{start}[unseen]{end}")
                        .replace("supplies = [1.60, 1.70, 1.80, 1.90, 1.95]", "supplies = [1.60, 1.95]")
                        .replace("temperatures = [-25.0, 0.0, 25.0, 50.0, 75.0, 100.0]", "temperatures = [-25.0, 100.0]")
                        .replace("drawn_per_condition = 24", "drawn_per_condition = 10000")
                },
            ),
            ("exactly the most runs", drivers(8330, 52)),
        ];
        for (what, text) in cases {
            println!("  {what}");
            assert_ne!(text, good, "{what} changed nothing");
            Config::parse(&text).unwrap_or_else(|error| panic!("{what} was refused: {error:#}"));
        }
    }
}
