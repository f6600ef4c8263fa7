// Model files and cell summaries

use crate::condition::Condition;
use crate::config;
use crate::criterion::{Criteria, Criterion};
use crate::fit::arc::{ArcFit, TargetReport};
use crate::fit::{round, Bounds, Model, Range, RANGE_TOLERANCE};
use crate::function::Expr;
use crate::measure::{Capacitances, PinCapacitance, StateCapacitance};
use crate::plan::arcs::{Arc, ArcKey, CellPlan};
use crate::plan::load::{external_load, written_index};
use crate::plan::{Characterisation, Shipped, Testbench};
use crate::target::{targets, Edge, Quantity};
use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// Relative difference within which a recorded header fact matches the header in use. The ramp
/// factor is read from a table printed to ten digits.
pub const FACT_TOLERANCE: f64 = 1e-6;

/// Whether a recorded supply, temperature or process figure matches the one in use, within the
/// fact tolerance of the larger value or of 1 where both are smaller
pub fn same_figure(recorded: f64, current: f64) -> bool {
    (recorded - current).abs() <= FACT_TOLERANCE * recorded.abs().max(current.abs()).max(1.0)
}

/// Process, supply in V and temperature in C of a corner
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CornerConditions {
    pub process: String,
    pub supply: f64,
    pub temperature: f64,
}

impl CornerConditions {
    pub fn of(corner: &config::Corner) -> CornerConditions {
        CornerConditions { process: corner.process.clone(), supply: corner.voltage, temperature: corner.temperature }
    }

    /// Each quantity that differs from `configured`, with both values
    pub fn differences(&self, configured: &CornerConditions) -> Vec<String> {
        let mut differences = Vec::new();
        if self.process != configured.process {
            differences.push(format!("process {} against {}", self.process, configured.process));
        }
        for (name, recorded, current) in
            [("supply", self.supply, configured.supply), ("temperature", self.temperature, configured.temperature)]
        {
            if !same_figure(recorded, current) {
                differences.push(format!("{name} {recorded} against {current}"));
            }
        }
        differences
    }
}

impl std::fmt::Display for CornerConditions {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(formatter, "process {}, {} V, {} C", self.process, self.supply, self.temperature)
    }
}

/// Facts of the Liberty header that the models were measured under, thresholds in percent
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Facts {
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub time_unit_ns: f64,
    pub capacitive_load_unit_pf: f64,
    /// Slew over the time of the full swing of the straight ramp that the driver waveform describes
    pub driver_ramp_factor: f64,
}

impl Facts {
    fn entries(&self) -> [(&'static str, f64); 12] {
        [
            ("input_threshold_pct_rise", self.input_threshold_pct_rise),
            ("input_threshold_pct_fall", self.input_threshold_pct_fall),
            ("output_threshold_pct_rise", self.output_threshold_pct_rise),
            ("output_threshold_pct_fall", self.output_threshold_pct_fall),
            ("slew_lower_threshold_pct_rise", self.slew_lower_threshold_pct_rise),
            ("slew_upper_threshold_pct_rise", self.slew_upper_threshold_pct_rise),
            ("slew_lower_threshold_pct_fall", self.slew_lower_threshold_pct_fall),
            ("slew_upper_threshold_pct_fall", self.slew_upper_threshold_pct_fall),
            ("slew_derate_from_library", self.slew_derate_from_library),
            ("time_unit_ns", self.time_unit_ns),
            ("capacitive_load_unit_pf", self.capacitive_load_unit_pf),
            ("driver_ramp_factor", self.driver_ramp_factor),
        ]
    }

    /// Each fact that differs from `other`, with both values
    pub fn differences(&self, other: &Facts) -> Vec<String> {
        self.entries()
            .iter()
            .zip(other.entries())
            .filter(|((_, recorded), (_, current))| {
                // A fact that is not a number matches nothing.
                let matched = (recorded - current).abs() <= FACT_TOLERANCE * recorded.abs().max(current.abs());
                !matched
            })
            .map(|((name, recorded), (_, current))| format!("{name} {recorded} against {current}"))
            .collect()
    }
}

/// Disable criteria by which the two edges of a disable arc were measured
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Released {
    pub zero_to_z: Criterion,
    pub one_to_z: Criterion,
}

impl Released {
    /// The criteria of a run, one an edge
    pub fn of(criteria: &Criteria) -> Result<Released> {
        match (criteria.zero_to_z.as_slice(), criteria.one_to_z.as_slice()) {
            ([zero_to_z], [one_to_z]) => Ok(Released { zero_to_z: *zero_to_z, one_to_z: *one_to_z }),
            _ => bail!(
                "a disable arc is measured by one criterion an edge, not {} and {}",
                criteria.zero_to_z.len(),
                criteria.one_to_z.len()
            ),
        }
    }
}

/// The process, header facts, disable criteria and corners that a reader's models must have been
/// measured under
#[derive(Debug, Clone, PartialEq)]
pub struct Expected {
    pub process: String,
    pub facts: Facts,
    pub released: Released,
    /// Configured corners by name
    pub corners: BTreeMap<String, CornerConditions>,
}

impl Expected {
    /// The configured corners by name
    pub fn corners_of(config: &config::Config) -> BTreeMap<String, CornerConditions> {
        config.corner.iter().map(|corner| (corner.name.clone(), CornerConditions::of(corner))).collect()
    }
}

/// What `guts run` keeps of a cell besides its models
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellSummary {
    pub generated: String,
    pub cell: String,
    /// Section of the kit's model library that every run loaded
    pub process: String,
    pub facts: Facts,
    /// Process, supply and temperature at which the capacitances of each corner were measured
    pub conditions: BTreeMap<String, CornerConditions>,
    /// Charge capacitances in pF of each pin at each written corner
    pub capacitance: BTreeMap<String, BTreeMap<String, PinCapacitance>>,
    pub arcs: Vec<ArcSummary>,
    /// Arcs of the shipped cell that guts does not build yet, with the reason
    #[serde(default)]
    pub not_built: Vec<NotBuilt>,
    /// SHA-256 of each model file of its arcs, by file name, taken when the models were stored
    pub sha256: BTreeMap<String, String>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct NotBuilt {
    pub arc: String,
    pub reason: String,
}

/// An arc as it was characterised: its timing group by Liberty's own names,
/// the ranges of its sample and its fit
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ArcSummary {
    pub arc: String,
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub when: Option<String>,
    /// Supply range of the sample in V
    pub supply: Range,
    /// Temperature range of the sample in C
    pub temperature: Range,
    /// Shipped index_1 in ns
    pub slews: Vec<f64>,
    /// External loads in pF
    pub loads: Vec<f64>,
    pub admitted: bool,
    pub targets: Vec<TargetReport>,
    /// Disable criteria of a disable arc
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub released: Option<Released>,
}

impl ArcSummary {
    fn new(
        arc: &Arc,
        supply: Range,
        temperature: Range,
        admitted: bool,
        targets: Vec<TargetReport>,
    ) -> Result<ArcSummary> {
        let disable = arc.key.timing_type.liberty_name() == "three_state_disable";
        let released = if disable { Some(Released::of(&arc.criteria)?) } else { None };
        Ok(ArcSummary {
            arc: arc.key.name(),
            related_pin: arc.key.related.clone(),
            pin: arc.key.output.clone(),
            timing_type: arc.key.timing_type.liberty_name().to_string(),
            timing_sense: arc.key.sense.liberty_name().to_string(),
            when: arc.when.clone(),
            supply,
            temperature,
            slews: arc.slews.clone(),
            loads: arc.loads.clone(),
            admitted,
            targets,
            released,
        })
    }

    /// Its targets, by its timing type
    pub fn target_list(&self) -> &'static [(Edge, Quantity)] {
        targets(&self.timing_type)
    }

    fn target_name(&self, edge: Edge, quantity: Quantity) -> String {
        format!("{}_{}_{}", self.arc, edge.name(), quantity.name())
    }

    /// Quantities and reports of the targets of one output edge, each report found by its name
    pub fn edge_reports(&self, edge: Edge) -> Vec<(Quantity, &TargetReport)> {
        self.target_list()
            .iter()
            .filter(|(target_edge, _)| *target_edge == edge)
            .filter_map(|&(edge, quantity)| {
                let name = self.target_name(edge, quantity);
                self.targets.iter().find(|report| report.target == name).map(|report| (quantity, report))
            })
            .collect()
    }

    /// Worst ratio to the write bound of the targets of one output edge, None for an edge without
    /// targets
    pub fn edge_ratio(&self, edge: Edge) -> Option<f64> {
        // keep a NaN, which f64::max would drop
        self.edge_reports(edge)
            .iter()
            .map(|(_, report)| report.worst_ratio)
            .reduce(|worst, ratio| if worst.is_nan() || ratio.is_nan() { f64::NAN } else { worst.max(ratio) })
    }

    /// Whether the Liberty writer writes the tables of an output edge: it has targets and none of
    /// them is past the write bound
    pub fn edge_written(&self, edge: Edge) -> bool {
        self.edge_ratio(edge).is_some_and(|ratio| ratio <= 1.0)
    }

    /// Whether every target of an output edge meets the use case 1 bound, so that `guts delay`
    /// serves it
    pub fn edge_served(&self, edge: Edge) -> bool {
        let reports = self.edge_reports(edge);
        !reports.is_empty() && reports.iter().all(|(_, report)| report.use_ratio.is_some_and(|ratio| ratio <= 1.0))
    }

    /// Worst ratio of its targets to the write bound
    pub fn worst_ratio(&self) -> f64 {
        self.targets.iter().map(|target| target.worst_ratio).fold(0.0, f64::max)
    }

    /// Index of its tables: the total net capacitance in pF, each external
    /// load plus the output's own Z capacitance (zero for a combinational
    /// output)
    pub fn index(&self, z: f64) -> Vec<f64> {
        written_index(&self.loads, z)
    }

    /// Whether the arc enables or releases a tri-state output
    pub fn is_tristate(&self) -> bool {
        matches!(self.timing_type.as_str(), "three_state_enable" | "three_state_disable")
    }

    /// Normalisation bounds that a model fitted to the arc's sample must have
    pub fn sample_bounds(&self) -> Result<Bounds> {
        let logarithms = |values: &[f64], what: &str| -> Result<Range> {
            let min = values.iter().copied().fold(f64::INFINITY, f64::min);
            let max = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            ensure!(
                min.is_finite() && max.is_finite() && min > 0.0 && max > min,
                "arc {} has {what} {values:?}, not a range above zero",
                self.arc
            );
            Ok(Range { min: min.ln(), max: max.ln() })
        };
        for (range, what) in [(self.supply, "supply"), (self.temperature, "temperature")] {
            ensure!(
                range.min.is_finite() && range.max.is_finite() && range.max > range.min,
                "arc {} has a {what} range of {} to {}",
                self.arc,
                range.min,
                range.max
            );
        }
        Ok(Bounds {
            vdd: self.supply,
            temp: self.temperature,
            ln_slew: logarithms(&self.slews, "slews")?,
            ln_load: logarithms(&self.loads, "loads")?,
        })
    }

    /// Refuse a name that its timing group does not give, and targets that do not pair up by
    /// name with the targets of its timing type
    fn check(&self) -> Result<()> {
        // check the name
        let name = format!("{}_{}_{}_{}", self.related_pin, self.pin, self.timing_type, self.timing_sense);
        ensure!(self.arc == name, "arc {} holds the timing group of {name}", self.arc);
        self.sample_bounds()?;
        let disable = self.timing_type == "three_state_disable";
        ensure!(
            disable == self.released.is_some(),
            "arc {} {} disable criteria, and a {} arc {}",
            self.arc,
            if self.released.is_some() { "records" } else { "records no" },
            self.timing_type,
            if disable { "must" } else { "has none" }
        );

        // pair the targets by name
        let expected: Vec<String> =
            self.target_list().iter().map(|&(edge, quantity)| self.target_name(edge, quantity)).collect();
        for (index, report) in self.targets.iter().enumerate() {
            ensure!(
                expected.contains(&report.target),
                "arc {} holds target {}, which a {} arc does not have",
                self.arc,
                report.target,
                self.timing_type
            );
            ensure!(
                !self.targets[..index].iter().any(|earlier| earlier.target == report.target),
                "arc {} holds target {} twice",
                self.arc,
                report.target
            );
            report.use_bound.check().with_context(|| format!("the use bound of target {}", report.target))?;
            ensure!(
                report.worst_ratio.is_finite() && report.worst_ratio >= 0.0,
                "arc {} target {} has a worst ratio of {}, not a finite figure of zero or more",
                self.arc,
                report.target,
                report.worst_ratio
            );
        }
        for name in &expected {
            ensure!(self.targets.iter().any(|report| &report.target == name), "arc {} lacks target {name}", self.arc);
        }
        Ok(())
    }
}

impl CellSummary {
    pub fn arc(&self, name: &str) -> Result<&ArcSummary> {
        self.arcs
            .iter()
            .find(|known| known.arc == name)
            .with_context(|| format!("{} has no summary of arc {name}", self.cell))
    }

    /// Refuse arcs that do not pair up, capacitances that are missing, not finite or not above
    /// zero, and capacitances without the conditions they were measured at
    pub fn check(&self) -> Result<()> {
        // check each arc once
        for (index, arc) in self.arcs.iter().enumerate() {
            ensure!(
                !self.arcs[..index].iter().any(|earlier| earlier.arc == arc.arc),
                "arc {} is listed twice",
                arc.arc
            );
            arc.check()?;
        }

        // check every reading
        ensure!(!self.capacitance.is_empty(), "{} records no pin capacitance", self.cell);
        for (corner, pins) in &self.capacitance {
            for (pin, measured) in pins {
                ensure!(!measured.states.is_empty(), "pin {pin} at {corner} has no capacitance reading");
                for state in &measured.states {
                    for value in [state.rising_ramp, state.falling_ramp] {
                        ensure!(
                            value.is_finite() && value > 0.0,
                            "pin {pin} at {corner} has a capacitance of {value} pF, not above zero"
                        );
                    }
                }
            }
            ensure!(
                self.conditions.contains_key(corner),
                "{} records no conditions of the capacitances at {corner}",
                self.cell
            );
        }

        // check the conditions of each corner
        for (corner, conditions) in &self.conditions {
            ensure!(
                self.capacitance.contains_key(corner),
                "{} records the conditions of corner {corner}, but no capacitance there",
                self.cell
            );
            ensure!(
                conditions.supply.is_finite() && conditions.temperature.is_finite(),
                "{} capacitances at {corner} record {conditions}",
                self.cell
            );
        }
        Ok(())
    }

    /// Refuse a summary that does not fit the kit's cell: an arc or capacitance of a pin that the
    /// cell lacks, a Z capacitance or an enable or disable arc of an output that the kit does not
    /// tri-state, a Z state in which the kit's three_state function leaves the driver on, and a
    /// tri-state output without a Z capacitance at a corner
    pub fn check_kit(&self, kit: &KitCell) -> Result<()> {
        // read the kit's tri-state outputs
        let cell = &self.cell;
        ensure!(kit.name == *cell, "the summary of {cell} was offered for the kit's {}", kit.name);
        let tristate = kit.three_state_functions()?;

        // match the arcs to the kit's pins
        for arc in &self.arcs {
            let output = kit.outputs.iter().any(|(output, _)| *output == arc.pin);
            ensure!(output, "{cell} arc {} drives {}, which is no output of the kit's cell", arc.arc, arc.pin);
            ensure!(
                kit.has_pin(&arc.related_pin),
                "{cell} arc {} starts at {}, which the kit's cell lacks",
                arc.arc,
                arc.related_pin
            );
            ensure!(
                !arc.is_tristate() || tristate.contains_key(&arc.pin),
                "{cell} arc {} enables or releases output {}, which the kit's cell does not tri-state",
                arc.arc,
                arc.pin
            );
        }

        // check every Z state against three_state
        for (corner, pins) in &self.capacitance {
            for (name, measured) in pins {
                ensure!(kit.has_pin(name), "{cell} records a capacitance of pin {name}, which the kit's cell lacks");
                if kit.inputs.contains(name) {
                    continue;
                }
                let Some((text, function)) = tristate.get(name) else {
                    bail!("{cell} records a Z capacitance of output {name} at {corner}, but the kit's cell does not tri-state it")
                };
                for state in &measured.states {
                    let shown = state_text(state);
                    let off = function
                        .eval(&|input| state.inputs.get(input).copied())
                        .with_context(|| format!("{cell} Z state {shown} of output {name} at {corner}"))?;
                    ensure!(
                        off,
                        "{cell} Z state {shown} of output {name} at {corner} leaves the driver on: the kit's three_state {text} is 0 there"
                    );
                }
            }

            // require each Z capacitance
            for output in tristate.keys() {
                ensure!(pins.contains_key(output), "tri-state output {output} has no Z capacitance at {corner}");
            }
        }
        Ok(())
    }

    /// File names of the model files of its arcs
    fn model_files(&self) -> Vec<String> {
        let mut names = Vec::new();
        for arc in &self.arcs {
            for &(edge, quantity) in arc.target_list() {
                names.push(file_name(&arc.arc, edge, quantity));
            }
        }
        names
    }

    /// Refuse a model file of its arcs without a recorded SHA-256, a record that is not one, and a
    /// record of a file that none of its arcs has
    pub fn check_digests(&self) -> Result<()> {
        let files = self.model_files();
        for name in &files {
            let recorded = self
                .sha256
                .get(name)
                .with_context(|| format!("{} records no SHA-256 of model file {name}", self.cell))?;
            ensure!(
                recorded.len() == 64 && recorded.chars().all(|digit| matches!(digit, '0'..='9' | 'a'..='f')),
                "{} records {recorded:?} as the SHA-256 of model file {name}, not 64 lower-case hex digits",
                self.cell
            );
        }
        for name in self.sha256.keys() {
            ensure!(
                files.contains(name),
                "{} records a SHA-256 of {name}, which is no model file of its arcs",
                self.cell
            );
        }
        Ok(())
    }

    /// Record the SHA-256 of every model file of its arcs as it lies in `folder`
    pub fn record_digests(&mut self, folder: &Path) -> Result<()> {
        let mut recorded = BTreeMap::new();
        for name in self.model_files() {
            let path = folder.join(&self.cell).join(&name);
            let bytes = std::fs::read(&path).with_context(|| format!("cannot read model file {}", path.display()))?;
            recorded.insert(name, sha256(&bytes));
        }
        self.sha256 = recorded;
        Ok(())
    }

    /// Refuse a summary measured under another process, other header facts, other disable criteria
    /// or at other conditions than a configured corner of the same name, naming each difference
    pub fn check_expected(&self, expected: &Expected) -> Result<()> {
        ensure!(
            self.process == expected.process,
            "{} was measured at process {}, not {}",
            self.cell,
            self.process,
            expected.process
        );
        let differences = self.facts.differences(&expected.facts);
        ensure!(
            differences.is_empty(),
            "{} was measured under other header facts than the header in use: {}",
            self.cell,
            differences.join(", ")
        );

        // compare the conditions of each configured corner
        for (corner, recorded) in &self.conditions {
            ensure!(
                recorded.process == self.process,
                "{} capacitances at {corner} were measured at process {}, but its models at {}",
                self.cell,
                recorded.process,
                self.process
            );
            let Some(configured) = expected.corners.get(corner) else { continue };
            let differences = recorded.differences(configured);
            ensure!(
                differences.is_empty(),
                "{} capacitances at {corner} were measured at {recorded}, but the configured corner {corner} is at {configured} ({})",
                self.cell,
                differences.join(", ")
            );
        }

        // compare the disable criteria
        for arc in &self.arcs {
            let Some(released) = arc.released else { continue };
            ensure!(
                released == expected.released,
                "{} {} was measured with 0 to Z at {} and 1 to Z at {}, not the configured {} and {}",
                self.cell,
                arc.arc,
                released.zero_to_z,
                released.one_to_z,
                expected.released.zero_to_z,
                expected.released.one_to_z
            );
        }
        Ok(())
    }
}

/// Pins of a cell as the kit's Liberty ships it: its inputs, and its outputs with the three_state
/// function of each tri-state one
#[derive(Debug, Clone, PartialEq)]
pub struct KitCell {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<(String, Option<String>)>,
}

impl KitCell {
    pub fn of(plan: &CellPlan) -> KitCell {
        KitCell { name: plan.cell.name.clone(), inputs: plan.inputs.clone(), outputs: plan.outputs.clone() }
    }

    fn has_pin(&self, name: &str) -> bool {
        self.inputs.iter().any(|input| input == name) || self.outputs.iter().any(|(output, _)| output == name)
    }

    /// The three_state function of each tri-state output, as written and parsed
    fn three_state_functions(&self) -> Result<BTreeMap<String, (String, Expr)>> {
        let mut functions = BTreeMap::new();
        for (output, three_state) in &self.outputs {
            if let Some(text) = three_state {
                let function = Expr::parse(text).with_context(|| format!("{} pin {output} three_state", self.name))?;
                functions.insert(output.clone(), (text.clone(), function));
            }
        }
        Ok(functions)
    }
}

/// Input levels of a capacitance state as {A: 1, TE_B: 0}
fn state_text(state: &StateCapacitance) -> String {
    let levels: Vec<String> =
        state.inputs.iter().map(|(name, level)| format!("{name}: {}", u8::from(*level))).collect();
    format!("{{{}}}", levels.join(", "))
}

pub fn model_path(folder: &Path, cell: &str, arc: &ArcKey, edge: Edge, quantity: Quantity) -> PathBuf {
    target_path(folder, cell, &arc.name(), edge, quantity)
}

fn target_path(folder: &Path, cell: &str, arc: &str, edge: Edge, quantity: Quantity) -> PathBuf {
    folder.join(cell).join(file_name(arc, edge, quantity))
}

fn file_name(arc: &str, edge: Edge, quantity: Quantity) -> String {
    format!("{arc}_{}_{}.json", edge.name(), quantity.name())
}

/// SHA-256 of a file's bytes in lower-case hex
fn sha256(bytes: &[u8]) -> String {
    Sha256::digest(bytes).iter().map(|byte| format!("{byte:02x}")).collect()
}

/// Model of one target, queried with the total net capacitance, from which
/// the output's own Z capacitance is subtracted because the model takes the
/// external load
pub struct Query {
    model: Model,
    z: f64,
}

impl Query {
    /// Value in ns at a supply (V), temperature (C), slew (ns) and total
    /// net capacitance (pF)
    pub fn at_total(&self, supply: f64, temperature: f64, slew: f64, total: f64) -> Result<f64> {
        let load = external_load(total, self.z)?;
        self.model.predict(&Condition { supply, temperature, slew, load })
    }
}

fn summary_path(folder: &Path, cell: &str) -> PathBuf {
    folder.join(cell).join("cell.json")
}

/// JSON whose first line says that guts generated it
pub fn first_line_json<T: Serialize>(value: &T) -> Result<String> {
    let text = serde_json::to_string_pretty(value)?;
    let body = text.strip_prefix("{\n").context("a summary must be a JSON object")?;
    let body = body.trim_start();
    ensure!(body.starts_with("\"generated\""), "the first field of a summary must be `generated`");
    Ok(format!("{{{body}\n"))
}

pub fn read_summary(path: &Path) -> Result<CellSummary> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let summary: CellSummary =
        serde_json::from_str(&text).with_context(|| format!("{} does not parse", path.display()))?;
    Ok(summary)
}

/// Committed models of the repository, wherever guts is started
const COMMITTED: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/models");

/// Folder holding a cell's models. It is build/models after a run of that cell, and the
/// repository's committed models otherwise.
pub fn model_folder(build: &Path, cell: &str) -> Result<PathBuf> {
    let folders = [build.join("models"), PathBuf::from(COMMITTED)];
    for folder in &folders {
        if summary_path(folder, cell).is_file() {
            return Ok(folder.clone());
        }
    }
    let searched: Vec<String> = folders.iter().map(|folder| folder.display().to_string()).collect();
    bail!("no models of {cell} in {}; run `guts run --cells {cell}`", searched.join(" or "))
}

/// Models and summary of one cell, from wherever `model_folder` finds them
pub struct CellModels {
    pub folder: PathBuf,
    pub summary: CellSummary,
    /// Outputs that the kit's cell tri-states
    tristate: BTreeSet<String>,
    /// Configured corners, the only ones whose capacitances are read
    corners: BTreeSet<String>,
}

impl CellModels {
    /// The summary of the kit's cell, refused unless it was measured under `expected` and fits the
    /// cell
    pub fn open(build: &Path, kit: &KitCell, expected: &Expected) -> Result<CellModels> {
        let cell = &kit.name;
        let folder = model_folder(build, cell)?;
        let path = summary_path(&folder, cell);
        let summary = read_summary(&path)?;
        ensure!(summary.cell == *cell, "{} holds the summary of {}", path.display(), summary.cell);
        CellModels::from_summary(folder, summary, kit, expected).with_context(|| format!("{}", path.display()))
    }

    /// Models in `folder` described by `summary`, checked as `open` checks them
    pub fn from_summary(
        folder: PathBuf,
        summary: CellSummary,
        kit: &KitCell,
        expected: &Expected,
    ) -> Result<CellModels> {
        summary.check()?;
        summary.check_digests()?;
        summary.check_expected(expected)?;
        summary.check_kit(kit)?;
        let tristate =
            kit.outputs.iter().filter(|(_, three_state)| three_state.is_some()).map(|(name, _)| name.clone()).collect();
        let corners = expected.corners.keys().cloned().collect();
        Ok(CellModels { folder, summary, tristate, corners })
    }

    /// Bytes of the model file of one target of an arc, refused where their SHA-256 differs from
    /// the summary's record
    fn model_bytes(&self, arc: &str, edge: Edge, quantity: Quantity) -> Result<(PathBuf, Vec<u8>)> {
        let path = target_path(&self.folder, &self.summary.cell, arc, edge, quantity);
        let name = file_name(arc, edge, quantity);
        let recorded = self
            .summary
            .sha256
            .get(&name)
            .with_context(|| format!("{} records no SHA-256 of model file {name}", self.summary.cell))?;
        let bytes = std::fs::read(&path).with_context(|| format!("cannot read model file {}", path.display()))?;
        let found = sha256(&bytes);
        ensure!(
            &found == recorded,
            "model file {} has SHA-256 {found}, but the cell's summary records {recorded}, so it was changed or \
             moved after the models were stored",
            path.display()
        );
        Ok((path, bytes))
    }

    /// Model of one target of a summarised arc. Every model file is read here, and refused where
    /// its SHA-256 differs from the summary's record, where it records another cell, arc, edge or
    /// quantity than its place, or where its normalisation bounds differ from the range of the
    /// arc's sample, because a model normalised with other bounds moves every query.
    pub fn read_model(&self, arc: &ArcSummary, edge: Edge, quantity: Quantity) -> Result<Model> {
        // read the file in its place
        let cell = &self.summary.cell;
        ensure!(
            arc.target_list().contains(&(edge, quantity)),
            "a {} arc has no {} {} model",
            arc.timing_type,
            edge.name(),
            quantity.name()
        );
        let (path, bytes) = self.model_bytes(&arc.arc, edge, quantity)?;
        let text = String::from_utf8(bytes).with_context(|| format!("model file {} is not UTF-8", path.display()))?;
        let model = Model::parse(&text, &path)?;

        // check what it records
        for (field, recorded, place) in [
            ("cell", model.cell.as_str(), cell.as_str()),
            ("arc", &model.arc, &arc.arc),
            ("edge", &model.edge, edge.name()),
            ("quantity", &model.quantity, quantity.name()),
        ] {
            ensure!(
                recorded == place,
                "model file {} records {field} {recorded}, but it stands in the place of {field} {place}",
                path.display()
            );
        }

        // check its bounds
        let sample = arc.sample_bounds()?;
        let features = [
            ("supply", "V", false, model.bounds.vdd, sample.vdd),
            ("temperature", "C", false, model.bounds.temp, sample.temp),
            ("slew", "ns", true, model.bounds.ln_slew, sample.ln_slew),
            ("load", "pF", true, model.bounds.ln_load, sample.ln_load),
        ];
        for (name, unit, logarithmic, fitted, sampled) in features {
            let tolerance = RANGE_TOLERANCE * (sampled.max - sampled.min);
            let shown = |value: f64| round(if logarithmic { value.exp() } else { value });
            ensure!(
                (fitted.min - sampled.min).abs() <= tolerance && (fitted.max - sampled.max).abs() <= tolerance,
                "model file {} is normalised over {name} {} {unit} to {} {unit}, but its arc was sampled over {} {unit} to {} {unit}",
                path.display(),
                shown(fitted.min),
                shown(fitted.max),
                shown(sampled.min),
                shown(sampled.max)
            );
        }
        Ok(model)
    }

    pub fn model(&self, arc: &ArcKey, edge: Edge, quantity: Quantity) -> Result<Model> {
        self.read_model(self.summary.arc(&arc.name())?, edge, quantity)
    }

    /// The models of an arc, in the order of its targets
    pub fn arc_models(&self, arc: &ArcKey) -> Result<Vec<Model>> {
        arc.targets().iter().map(|&(edge, quantity)| self.model(arc, edge, quantity)).collect()
    }

    /// Model of one target of a summarised arc
    pub fn summary_model(&self, arc: &ArcSummary, edge: Edge, quantity: Quantity) -> Result<Model> {
        self.read_model(arc, edge, quantity)
    }

    /// Queries of the targets of an arc, in their order, for an output whose own Z capacitance is
    /// `z` pF
    pub fn queries(&self, arc: &ArcSummary, z: f64) -> Result<Vec<Query>> {
        arc.target_list()
            .iter()
            .map(|&(edge, quantity)| Ok(Query { model: self.read_model(arc, edge, quantity)?, z }))
            .collect()
    }

    /// Capacitances of the pins at a configured corner
    pub fn capacitance(&self, corner: &str) -> Result<&BTreeMap<String, PinCapacitance>> {
        let cell = &self.summary.cell;
        ensure!(
            self.corners.contains(corner),
            "corner {corner} is not configured, so the capacitances of {cell} there cannot be held against it"
        );
        self.summary.capacitance.get(corner).with_context(|| format!("{cell} has no capacitances at {corner}"))
    }

    /// Own Z capacitance of an output at a configured corner in pF: the largest state of an
    /// output that the kit's cell tri-states, zero for any other pin
    pub fn z_capacitance(&self, corner: &str, pin: &str) -> Result<f64> {
        if !self.tristate.contains(pin) {
            return Ok(0.0);
        }
        let z = self
            .capacitance(corner)?
            .get(pin)
            .with_context(|| format!("{} tri-state output {pin} has no Z capacitance at {corner}", self.summary.cell))?
            .largest_state();
        ensure!(
            z.is_finite() && z > 0.0,
            "{} tri-state output {pin} has a Z capacitance of {z} pF at {corner}, not above zero",
            self.summary.cell
        );
        Ok(z)
    }
}

/// Supply and temperature ranges of the sample points of a planned arc
fn sample_ranges(work: &Characterisation, cell: &str, arc: &ArcKey) -> Result<(Range, Range)> {
    let item = work
        .arcs
        .iter()
        .find(|item| item.cell == cell && item.arc.key == *arc)
        .with_context(|| format!("{cell} arc {} was not planned", arc.name()))?;
    let mut supply = Range { min: f64::INFINITY, max: f64::NEG_INFINITY };
    let mut temperature = supply;
    let sample = item.sets.iter().zip(&item.conditions).filter(|(set, _)| set.is_sample());
    for (_, condition) in sample {
        supply = Range { min: supply.min.min(condition.supply), max: supply.max.max(condition.supply) };
        temperature =
            Range { min: temperature.min.min(condition.temperature), max: temperature.max.max(condition.temperature) };
    }
    Ok((supply, temperature))
}

/// Process, supply and temperature of the charge runs of a cell at each corner
fn measured_at(work: &Characterisation, cell: &str, process: &str) -> Result<BTreeMap<String, CornerConditions>> {
    let mut conditions = BTreeMap::new();
    for item in work.capacitances.iter().filter(|item| item.cell == cell) {
        let Testbench::Charge { supply, temperature, .. } = &item.testbench else {
            bail!("{cell} pin {} at {} is not measured by a charge testbench", item.pin, item.corner)
        };
        let at = CornerConditions { process: process.to_string(), supply: *supply, temperature: *temperature };
        if let Some(known) = conditions.insert(item.corner.clone(), at.clone()) {
            ensure!(known == at, "{cell} pins at {} were measured at {known} and at {at}", item.corner);
        }
    }
    Ok(conditions)
}

/// Write the model files and the summary of a cell into build/models. With
/// `work.only` naming some arcs, the cell's other arcs keep the models and
/// figures of its last run.
pub fn store(
    build: &Path,
    generated: &str,
    expected: &Expected,
    plan: &CellPlan,
    work: &Characterisation,
    fits: &[ArcFit],
    capacitance: BTreeMap<String, BTreeMap<String, PinCapacitance>>,
) -> Result<CellSummary> {
    // open any earlier models
    let cell = &plan.cell.name;
    let models = build.join("models");
    let only = &work.only;
    let kit = KitCell::of(plan);
    let earlier = if only.is_empty() { None } else { Some(CellModels::open(build, &kit, expected)?) };

    // summarise each arc
    let mut arcs = Vec::new();
    for arc in &plan.arcs {
        // keep arcs not asked for
        if let Some(earlier) = &earlier {
            if !only.contains(&arc.key.name()) {
                arcs.push(earlier.summary.arc(&arc.key.name()).context("the last run's summary")?.clone());

                // copy their model files, each checked against its record
                for &(edge, quantity) in arc.key.targets() {
                    let (from, bytes) = earlier.model_bytes(&arc.key.name(), edge, quantity)?;
                    let to = model_path(&models, cell, &arc.key, edge, quantity);
                    if from != to {
                        std::fs::create_dir_all(to.parent().unwrap())?;
                        std::fs::write(&to, bytes).with_context(|| format!("copying {}", from.display()))?;
                    }
                }
                continue;
            }
        }

        // write a fitted arc
        let fit = fits
            .iter()
            .find(|fit| fit.cell == *cell && fit.arc.key == arc.key)
            .with_context(|| format!("{cell} arc {} was not fitted", arc.key.name()))?;
        for ((edge, quantity), model) in arc.key.targets().iter().zip(&fit.models) {
            let path = model_path(&models, cell, &arc.key, *edge, *quantity);
            std::fs::create_dir_all(path.parent().unwrap())?;
            model.write(&path)?;
        }

        // record the arc's summary
        let (supply, temperature) = sample_ranges(work, cell, &arc.key)?;
        arcs.push(ArcSummary::new(arc, supply, temperature, fit.admitted(), fit.reports.clone())?);
    }

    // write the cell summary
    let not_built =
        plan.left_out.iter().map(|(key, reason)| NotBuilt { arc: key.name(), reason: reason.clone() }).collect();
    let mut summary = CellSummary {
        generated: generated.to_string(),
        cell: cell.clone(),
        process: expected.process.clone(),
        facts: expected.facts,
        conditions: measured_at(work, cell, &expected.process)?,
        capacitance,
        arcs,
        not_built,
        sha256: BTreeMap::new(),
    };
    summary.record_digests(&models)?;
    summary.check().with_context(|| format!("the summary of {cell}"))?;
    summary.check_kit(&kit).with_context(|| format!("the summary of {cell}"))?;
    let path = summary_path(&models, cell);
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, first_line_json(&summary)?)?;
    Ok(summary)
}

pub fn store_all(
    build: &Path,
    generated: &str,
    expected: &Expected,
    shipped: &Shipped,
    work: &Characterisation,
    fits: &[ArcFit],
    mut capacitances: Capacitances,
) -> Result<Vec<CellSummary>> {
    let mut summaries = Vec::new();
    for cell in &work.cells {
        let capacitance = capacitances.remove(cell).unwrap_or_default();
        summaries.push(store(build, generated, expected, shipped.plan(cell)?, work, fits, capacitance)?);
    }
    Ok(summaries)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::bound::Bound;
    use crate::fit::{Basis, Figures, Transform, KIND};
    use crate::measure::StateCapacitance;

    const CELL: &str = "tbuf_demo";
    const CORNER: &str = "tt_025C_1v80";
    const DATA_ARC: &str = "A_Y_combinational_positive_unate";
    const ENABLE_ARC: &str = "EN_B_Y_three_state_enable_negative_unate";
    const DISABLE_ARC: &str = "EN_B_Y_three_state_disable_positive_unate";

    fn empty_build(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("guts-models-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    /// Header facts of a typical library, for the tests of the readers
    pub(crate) fn facts() -> Facts {
        Facts {
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
            time_unit_ns: 1.0,
            capacitive_load_unit_pf: 1.0,
            driver_ramp_factor: 0.6,
        }
    }

    fn expected() -> Expected {
        Expected {
            process: "tt".to_string(),
            facts: facts(),
            released: released(),
            corners: [(CORNER.to_string(), typical())].into_iter().collect(),
        }
    }

    fn figures(ratio: f64) -> Figures {
        Figures {
            rows: 48,
            worst_ratio: ratio,
            worst_point: Condition { supply: 1.8, temperature: 25.0, slew: 0.01, load: 0.002 },
            rmse: 0.001,
            r_squared: 0.999,
            worst_relative: 0.01,
            worst_absolute: 0.001,
            histogram: vec![0; 12],
            worst_use_ratio: Some(ratio),
        }
    }

    fn report(target: &str, worst_ratio: f64, use_ratio: f64) -> TargetReport {
        TargetReport {
            target: target.to_string(),
            kind: "mlr".to_string(),
            basis: "polynomial degree 0".to_string(),
            terms: 1,
            transform: "value weighted by its bound".to_string(),
            out_of_fold: figures(worst_ratio),
            test: figures(worst_ratio),
            selection: figures(worst_ratio),
            worst_ratio,
            admitted: worst_ratio <= 1.0,
            use_ratio: Some(use_ratio),
            use_bound: Bound::new(0.05, 0.002).unwrap(),
            families: Vec::new(),
            tried: Vec::new(),
        }
    }

    fn arc(name: &str, timing_type: &str) -> ArcSummary {
        let parts: Vec<&str> = name.splitn(3, '_').collect();
        let (related, pin) = if name.starts_with("EN_B") { ("EN_B", "Y") } else { (parts[0], parts[1]) };
        let sense = if name.ends_with("negative_unate") { "negative_unate" } else { "positive_unate" };
        let targets = targets(timing_type)
            .iter()
            .map(|(edge, quantity)| report(&format!("{name}_{}_{}", edge.name(), quantity.name()), 0.5, 0.3))
            .collect();
        ArcSummary {
            arc: name.to_string(),
            related_pin: related.to_string(),
            pin: pin.to_string(),
            timing_type: timing_type.to_string(),
            timing_sense: sense.to_string(),
            when: None,
            supply: Range { min: 1.6, max: 1.95 },
            temperature: Range { min: -25.0, max: 100.0 },
            slews: vec![0.01, 0.1, 1.5],
            loads: vec![0.0005, 0.005, 0.076],
            admitted: true,
            targets,
            released: (timing_type == "three_state_disable").then(released),
        }
    }

    fn released() -> Released {
        Released::of(&crate::config::Config::embedded().unwrap().disable.criteria()).unwrap()
    }

    fn state(levels: &[(&str, bool)], rising_ramp: f64, falling_ramp: f64) -> StateCapacitance {
        let inputs = levels.iter().map(|(name, level)| (name.to_string(), *level)).collect();
        StateCapacitance { inputs, rising_ramp, falling_ramp }
    }

    /// The conditions of the fixture's corner
    fn typical() -> CornerConditions {
        CornerConditions { process: "tt".to_string(), supply: 1.8, temperature: 25.0 }
    }

    /// tbuf_demo as the small kit Liberty ships it, Y tri-stated by EN_B
    fn kit_cell() -> KitCell {
        KitCell {
            name: CELL.to_string(),
            inputs: vec!["A".to_string(), "EN_B".to_string()],
            outputs: vec![("Y".to_string(), Some("(EN_B)".to_string()))],
        }
    }

    fn summary() -> CellSummary {
        let pin = |states: Vec<StateCapacitance>| PinCapacitance { states };
        let pins = [
            ("A", pin(vec![state(&[("EN_B", false)], 0.0013, 0.0013), state(&[("EN_B", true)], 0.0013, 0.0013)])),
            ("EN_B", pin(vec![state(&[("A", false)], 0.0023, 0.0023), state(&[("A", true)], 0.0024, 0.0024)])),
            (
                "Y",
                pin(vec![
                    state(&[("A", false), ("EN_B", true)], 0.0013, 0.0013),
                    state(&[("A", true), ("EN_B", true)], 0.0016, 0.0015),
                ]),
            ),
        ];
        CellSummary {
            generated: "fixture".to_string(),
            cell: CELL.to_string(),
            process: "tt".to_string(),
            facts: facts(),
            conditions: [(CORNER.to_string(), typical())].into_iter().collect(),
            capacitance: [(
                CORNER.to_string(),
                pins.into_iter().map(|(name, value)| (name.to_string(), value)).collect(),
            )]
            .into_iter()
            .collect(),
            arcs: vec![
                arc(DATA_ARC, "combinational"),
                arc(ENABLE_ARC, "three_state_enable"),
                arc(DISABLE_ARC, "three_state_disable"),
            ],
            not_built: Vec::new(),
            sha256: BTreeMap::new(),
        }
    }

    // Constant model of 0.2 ns over the sample range of the fixture's arcs.
    pub(crate) fn model(arc: &str, edge: Edge, quantity: Quantity) -> Model {
        let figures = figures(0.5);
        Model {
            generated: "fixture".to_string(),
            cell: CELL.to_string(),
            arc: arc.to_string(),
            edge: edge.name().to_string(),
            quantity: quantity.name().to_string(),
            kind: KIND.to_string(),
            basis: Basis::Polynomial { degree: 0 },
            transform: Transform::Weighted,
            bounds: Bounds {
                vdd: Range { min: 1.6, max: 1.95 },
                temp: Range { min: -25.0, max: 100.0 },
                ln_slew: Range { min: 0.01_f64.ln(), max: 1.5_f64.ln() },
                ln_load: Range { min: 0.0005_f64.ln(), max: 0.076_f64.ln() },
            },
            values: Range { min: 0.1, max: 0.3 },
            coefficients: vec![0.2],
            tree: None,
            split_seed: 1,
            fold_seed: 2,
            folds: 10,
            training_rows: 40,
            validation_rows: 10,
            test_rows: 10,
            bound_relative: 0.03,
            bound_absolute: 0.0012,
            out_of_fold: figures.clone(),
            test: figures,
            selection: None,
        }
    }

    /// A build folder holding the fixture's summary and every model file
    fn fixture(name: &str, summary: &CellSummary) -> PathBuf {
        let build = empty_build(name);
        let folder = build.join("models");
        std::fs::create_dir_all(folder.join(CELL)).unwrap();
        for arc in &summary.arcs {
            for &(edge, quantity) in arc.target_list() {
                model(&arc.arc, edge, quantity).write(target_path(&folder, CELL, &arc.arc, edge, quantity)).unwrap();
            }
        }
        let mut summary = summary.clone();
        summary.record_digests(&folder).unwrap();
        std::fs::write(summary_path(&folder, CELL), first_line_json(&summary).unwrap()).unwrap();
        build
    }

    /// Write a model file into the fixture and record its SHA-256, as a run that stored it would
    fn put(models: &mut CellModels, path: &Path, model: &Model) {
        model.write(path).unwrap();
        let folder = models.folder.clone();
        models.summary.record_digests(&folder).unwrap();
    }

    fn place(build: &Path, arc: &str, edge: Edge, quantity: Quantity) -> PathBuf {
        target_path(&build.join("models"), CELL, arc, edge, quantity)
    }

    fn open_error(build: &Path, expected: &Expected) -> String {
        match CellModels::open(build, &kit_cell(), expected) {
            Ok(_) => "opened".to_string(),
            Err(error) => format!("{error:#}"),
        }
    }

    #[test]
    fn missing_models_name_every_folder() {
        println!("a cell without models names both folders searched");
        let build = empty_build("missing");
        let error = model_folder(&build, "sky130_fd_sc_hd__ebufn_2").unwrap_err().to_string();
        println!("  {error}");
        assert!(error.contains(&build.join("models").display().to_string()), "the build folder is not named");
        assert!(error.contains(COMMITTED), "the repository's models folder is not named");
    }

    #[test]
    fn committed_models_are_found_from_the_repository() {
        println!("mux2_4's committed models are found with an empty build folder");
        let build = empty_build("committed");
        let folder = model_folder(&build, "sky130_fd_sc_hd__mux2_4").unwrap();
        assert_eq!(folder, Path::new(env!("CARGO_MANIFEST_DIR")).join("models"));
    }

    /// The fixture's model as a model tree cut at the middle slew, whose upper leaf adds a load term
    fn tree_model(arc: &str, edge: Edge, quantity: Quantity) -> Model {
        use crate::fit::tree::Node;
        let leaf = |terms: Vec<usize>, coefficients: Vec<f64>| Box::new(Node::Leaf { terms, coefficients });
        Model {
            kind: crate::fit::TREE_KIND.to_string(),
            basis: Basis::Polynomial { degree: 1 },
            coefficients: Vec::new(),
            tree: Some(crate::fit::Tree {
                band: 0.1,
                root: Node::Split {
                    feature: 2,
                    threshold: 0.5,
                    below: leaf(vec![0], vec![0.2]),
                    above: leaf(vec![0, 4], vec![0.2, 0.05]),
                },
            }),
            ..model(arc, edge, quantity)
        }
    }

    #[test]
    fn a_model_tree_is_read_checked_and_answered_like_an_mlr_model() {
        println!("models: a model tree in a model's place is answered, and refused for another place or bounds");
        let build = fixture("tree", &summary());
        let mut models = CellModels::open(&build, &kit_cell(), &expected()).unwrap();
        let enable = models.summary.arc(ENABLE_ARC).unwrap().clone();
        let path = place(&build, ENABLE_ARC, Edge::Rise, Quantity::Delay);

        // answer below the band, in it and above it
        put(&mut models, &path, &tree_model(ENABLE_ARC, Edge::Rise, Quantity::Delay));
        let read = models.read_model(&enable, Edge::Rise, Quantity::Delay).unwrap();
        let at =
            |slew: f64, load: f64| read.predict(&Condition { supply: 1.8, temperature: 25.0, slew, load }).unwrap();
        let (fast, slow) = (at(0.02, 0.076), at(1.2, 0.076));
        println!("  0.2 ns below the cut, {fast:.4} ns and {slow:.4} ns at full load");
        assert!((at(0.02, 0.01) - 0.2).abs() < 1e-12);
        assert!((slow - 0.25).abs() < 1e-12);
        assert!(models.queries(&enable, 0.0015).is_ok());

        // refuse it in another place or over other bounds
        let mut other = tree_model(ENABLE_ARC, Edge::Rise, Quantity::Delay);
        other.cell = "sky130_fd_sc_hd__ebufn_1".to_string();
        put(&mut models, &path, &other);
        let error = format!("{:#}", models.read_model(&enable, Edge::Rise, Quantity::Delay).unwrap_err());
        assert!(error.contains("records cell"), "{error}");
        let mut wider = tree_model(ENABLE_ARC, Edge::Rise, Quantity::Delay);
        wider.bounds.vdd.max = 2.0;
        put(&mut models, &path, &wider);
        let error = format!("{:#}", models.read_model(&enable, Edge::Rise, Quantity::Delay).unwrap_err());
        println!("  bounds: {error}");
        assert!(error.contains("is normalised over supply"), "{error}");

        // refuse an answer one span beyond the measured values
        let mut steep = tree_model(ENABLE_ARC, Edge::Rise, Quantity::Delay);
        steep.values = Range { min: 0.19, max: 0.2 };
        put(&mut models, &path, &steep);
        let read = models.read_model(&enable, Edge::Rise, Quantity::Delay).unwrap();
        let error = read.predict(&Condition { supply: 1.8, temperature: 25.0, slew: 1.2, load: 0.076 }).unwrap_err();
        println!("  values: {error}");
        assert!(format!("{error}").contains("more than one span beyond"));

        // refuse a garbled tree
        let text = tree_model(ENABLE_ARC, Edge::Rise, Quantity::Delay).to_json().unwrap();
        std::fs::write(&path, text.replace("\"threshold\": 0.5", "\"threshold\": \"half\"")).unwrap();
        models.summary.record_digests(&build.join("models")).unwrap();
        let error = format!("{:#}", models.read_model(&enable, Edge::Rise, Quantity::Delay).unwrap_err());
        assert!(error.contains("is not a valid model_tree model"), "{error}");
        assert!(models.read_model(&enable, Edge::Rise, Quantity::Delay).is_err());
        assert!(models.queries(&enable, 0.0015).is_err());
    }

    #[test]
    fn a_model_file_in_another_place_is_refused_for_each_field() {
        println!("models: a file that records another cell, arc, edge or quantity than its place is refused");
        let build = fixture("place", &summary());
        let mut models = CellModels::open(&build, &kit_cell(), &expected()).unwrap();
        let enable = models.summary.arc(ENABLE_ARC).unwrap().clone();
        let middle = Condition { supply: 1.8, temperature: 25.0, slew: 0.1, load: 0.01 };
        let value = models.read_model(&enable, Edge::Rise, Quantity::Delay).unwrap().predict(&middle).unwrap();
        assert!((value - 0.2).abs() < 1e-12, "{value}");

        // write a stranger into the enable rise delay's place
        let mut other_cell = model(ENABLE_ARC, Edge::Rise, Quantity::Delay);
        other_cell.cell = "sky130_fd_sc_hd__ebufn_1".to_string();
        let cases = [
            ("cell", other_cell),
            ("arc", model(DATA_ARC, Edge::Rise, Quantity::Delay)),
            ("edge", model(ENABLE_ARC, Edge::Fall, Quantity::Delay)),
            ("quantity", model(ENABLE_ARC, Edge::Rise, Quantity::Slew)),
        ];
        let path = place(&build, ENABLE_ARC, Edge::Rise, Quantity::Delay);
        for (field, stranger) in cases {
            put(&mut models, &path, &stranger);
            let error = format!("{:#}", models.read_model(&enable, Edge::Rise, Quantity::Delay).unwrap_err());
            println!("  {field}: {error}");
            assert!(error.contains(&format!("records {field}")), "{error}");
            assert!(models.queries(&enable, 0.0015).is_err(), "{field}: the Liberty build's queries read it");
        }

        // ask for a target that the arc lacks
        let disable = models.summary.arc(DISABLE_ARC).unwrap().clone();
        assert!(models.read_model(&disable, Edge::Rise, Quantity::Slew).is_err());
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn a_model_file_changed_after_the_store_is_refused_naming_it() {
        println!("models: a disable fall delay copied over the rise delay with its edge edited is refused");
        // store a fall delay that differs from the rise delay
        let build = fixture("digest", &summary());
        let mut models = CellModels::open(&build, &kit_cell(), &expected()).unwrap();
        let disable = models.summary.arc(DISABLE_ARC).unwrap().clone();
        let rise = place(&build, DISABLE_ARC, Edge::Rise, Quantity::Delay);
        let fall = place(&build, DISABLE_ARC, Edge::Fall, Quantity::Delay);
        let mut faster = model(DISABLE_ARC, Edge::Fall, Quantity::Delay);
        faster.coefficients = vec![0.12];
        put(&mut models, &fall, &faster);
        std::fs::write(summary_path(&build.join("models"), CELL), first_line_json(&models.summary).unwrap()).unwrap();
        let middle = Condition { supply: 1.8, temperature: 25.0, slew: 0.1, load: 0.01 };
        let value = |models: &CellModels, edge: Edge| {
            models.read_model(&disable, edge, Quantity::Delay).unwrap().predict(&middle).unwrap()
        };
        let stored = CellModels::open(&build, &kit_cell(), &expected()).unwrap();
        assert!((value(&stored, Edge::Rise) - 0.2).abs() < 1e-12);
        assert!((value(&stored, Edge::Fall) - 0.12).abs() < 1e-12);

        // copy the fall delay over the rise delay
        let text = std::fs::read_to_string(&fall).unwrap().replace("\"edge\": \"fall\"", "\"edge\": \"rise\"");
        assert!(text.contains("\"edge\": \"rise\""), "the edge is edited");
        std::fs::write(&rise, text).unwrap();
        let reopened = CellModels::open(&build, &kit_cell(), &expected()).unwrap();
        let error = format!("{:#}", reopened.read_model(&disable, Edge::Rise, Quantity::Delay).unwrap_err());
        println!("  {error}");
        assert!(error.contains(&format!("model file {} has SHA-256", rise.display())), "{error}");
        assert!(error.contains("changed or moved after the models were stored"), "{error}");

        // refuse it to the Liberty build too
        assert!(reopened.queries(&disable, 0.0015).is_err(), "the Liberty build's queries read it");
        assert!((value(&reopened, Edge::Fall) - 0.12).abs() < 1e-12, "the untouched file still reads");
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn a_summary_must_record_the_digest_of_each_model_file_once() {
        println!("models: a missing, garbled or stray SHA-256 record in cell.json is refused when it is read");
        let file = file_name(DATA_ARC, Edge::Rise, Quantity::Slew);
        let stray = file_name(DISABLE_ARC, Edge::Rise, Quantity::Slew);
        let valid = "0123456789abcdef".repeat(4);
        let garbled = "not 64 lower-case hex digits".to_string();
        let cases: Vec<(&str, &str, Option<serde_json::Value>, String)> = vec![
            ("missing", &file, None, format!("records no SHA-256 of model file {file}")),
            ("short", &file, Some("0123abc".into()), garbled.clone()),
            ("upper case", &file, Some(valid.to_uppercase().into()), garbled.clone()),
            ("not hex", &file, Some(valid.replacen('0', "g", 1).into()), garbled.clone()),
            ("a number", &file, Some(12.into()), "does not parse".to_string()),
            (
                "stray",
                &stray,
                Some(valid.clone().into()),
                format!("records a SHA-256 of {stray}, which is no model file"),
            ),
        ];
        for (what, name, record, message) in cases {
            // spoil the record in cell.json
            let build = fixture("digest-record", &summary());
            let path = summary_path(&build.join("models"), CELL);
            let mut value: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
            let records = value["sha256"].as_object_mut().unwrap();
            match record {
                Some(record) => records.insert(name.to_string(), record),
                None => records.remove(name),
            };
            std::fs::write(&path, serde_json::to_string(&value).unwrap()).unwrap();
            let error = open_error(&build, &expected());
            println!("  {what}: {error}");
            assert!(error.contains(&message), "{what}: {error}");
            std::fs::remove_dir_all(&build).unwrap();
        }

        // drop the records
        let build = fixture("digest-none", &summary());
        let path = summary_path(&build.join("models"), CELL);
        let mut value: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
        value.as_object_mut().unwrap().remove("sha256");
        std::fs::write(&path, serde_json::to_string(&value).unwrap()).unwrap();
        let error = open_error(&build, &expected());
        println!("  no records: {error}");
        assert!(error.contains("missing field `sha256`"), "{error}");

        // read past an unchecked summary without the record
        let mut unchecked = CellModels {
            folder: build.join("models"),
            summary: summary(),
            tristate: ["Y".to_string()].into_iter().collect(),
            corners: [CORNER.to_string()].into_iter().collect(),
        };
        unchecked.summary.record_digests(&build.join("models")).unwrap();
        unchecked.summary.sha256.remove(&file);
        let data = unchecked.summary.arc(DATA_ARC).unwrap().clone();
        let error = format!("{:#}", unchecked.read_model(&data, Edge::Rise, Quantity::Slew).unwrap_err());
        assert!(error.contains(&format!("records no SHA-256 of model file {file}")), "{error}");
        assert!(unchecked.read_model(&data, Edge::Fall, Quantity::Slew).is_ok());
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn committed_models_match_their_records() {
        println!("models: every committed model file reads against the SHA-256 that its cell.json records");
        let released = released();
        let mut cells = Vec::new();
        for entry in std::fs::read_dir(COMMITTED).unwrap() {
            cells.push(entry.unwrap().file_name().to_string_lossy().to_string());
        }
        cells.sort();
        assert!(!cells.is_empty(), "no committed models");
        let empty = empty_build("committed-records");
        let shipped = crate::plan::Shipped::read(&crate::config::Config::embedded().unwrap()).unwrap();
        for cell in &cells {
            let summary = read_summary(&summary_path(Path::new(COMMITTED), cell)).unwrap();
            let corners = summary.conditions.clone();
            let expected = Expected { process: summary.process.clone(), facts: summary.facts, released, corners };
            let models = CellModels::open(&empty, &KitCell::of(shipped.plan(cell).unwrap()), &expected).unwrap();
            let mut read = 0;
            for arc in &models.summary.arcs {
                for &(edge, quantity) in arc.target_list() {
                    models.read_model(arc, edge, quantity).unwrap();
                    read += 1;
                }
            }
            println!("  {cell}: {read} model files");
            assert_eq!(read, models.summary.sha256.len());
        }
        std::fs::remove_dir_all(&empty).unwrap();
    }

    #[test]
    fn models_measured_by_other_disable_criteria_are_refused() {
        println!("models: a disable arc must record the configured criterion of each edge");
        let build = fixture("criteria", &summary());
        assert_eq!(open_error(&build, &expected()), "opened");

        // move each edge's criterion
        let mut other = expected();
        other.released.zero_to_z = Criterion::Current(0.05);
        let error = open_error(&build, &other);
        println!("  0 to Z: {error}");
        assert!(error.contains("0 to Z at current 4 %") && error.contains("configured current 5 %"), "{error}");
        let mut other = expected();
        other.released.one_to_z = Criterion::Current(0.5);
        let error = open_error(&build, &other);
        println!("  1 to Z: {error}");
        assert!(error.contains("1 to Z at charge 50 %") && error.contains("and current 50 %"), "{error}");

        // drop the record from the disable arc, then give one to the data arc
        let mut bare = summary();
        bare.arcs.iter_mut().for_each(|arc| arc.released = None);
        let error = open_error(&fixture("criteria-bare", &bare), &expected());
        println!("  no record: {error}");
        assert!(error.contains("records no disable criteria"), "{error}");
        let mut extra = summary();
        extra.arcs.iter_mut().for_each(|arc| arc.released = Some(released()));
        let error = open_error(&fixture("criteria-extra", &extra), &expected());
        println!("  a data arc with a record: {error}");
        assert!(error.contains("records disable criteria"), "{error}");
    }

    #[test]
    fn models_measured_under_other_facts_are_refused_naming_the_fact() {
        println!("models: each header fact and the process must match the reader's, within the fact tolerance");
        let build = fixture("facts", &summary());
        assert_eq!(open_error(&build, &expected()), "opened");

        // move one fact at a time
        let names: Vec<&str> = facts().entries().iter().map(|(name, _)| *name).collect();
        for name in &names {
            let moved = |factor: f64| {
                let mut value = serde_json::to_value(facts()).unwrap();
                let field = value.get_mut(*name).unwrap();
                *field = (field.as_f64().unwrap() * factor).into();
                Expected { facts: serde_json::from_value(value).unwrap(), ..expected() }
            };
            assert_eq!(open_error(&build, &moved(1.0 + FACT_TOLERANCE / 2.0)), "opened", "{name} within tolerance");
            let error = open_error(&build, &moved(1.0 + 2.0 * FACT_TOLERANCE));
            assert!(error.contains("other header facts") && error.contains(name), "{name}: {error}");
            assert_eq!(error.matches(" against ").count(), 1, "only {name} differs: {error}");
        }

        // take a 10/90 % header
        let mut wide = expected();
        wide.facts.slew_lower_threshold_pct_rise = 10.0;
        wide.facts.slew_upper_threshold_pct_rise = 90.0;
        wide.facts.slew_lower_threshold_pct_fall = 10.0;
        wide.facts.slew_upper_threshold_pct_fall = 90.0;
        let error = open_error(&build, &wide);
        println!("  10/90 %: {error}");
        assert!(error.contains("slew_lower_threshold_pct_rise 20 against 10"), "{error}");

        // take another process
        let error = open_error(&build, &Expected { process: "ss".to_string(), ..expected() });
        println!("  process: {error}");
        assert!(error.contains("measured at process tt, not ss"), "{error}");

        // drop the facts from the summary
        let path = summary_path(&build.join("models"), CELL);
        let mut value: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
        value.as_object_mut().unwrap().remove("facts");
        std::fs::write(&path, serde_json::to_string(&value).unwrap()).unwrap();
        let error = open_error(&build, &expected());
        println!("  no facts: {error}");
        assert!(error.contains("missing field `facts`"), "{error}");
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn normalisation_bounds_must_be_the_range_of_the_sample() {
        println!("models: each bound just inside the tolerance of the sample range is read, just past it refused");
        let build = fixture("bounds", &summary());
        let mut models = CellModels::open(&build, &kit_cell(), &expected()).unwrap();
        let data = models.summary.arc(DATA_ARC).unwrap().clone();
        let path = place(&build, DATA_ARC, Edge::Fall, Quantity::Slew);
        let names = ["supply", "temperature", "slew", "load"];
        for (feature, name) in names.iter().enumerate() {
            for upper in [false, true] {
                for (shift, accepted) in [(0.5, true), (2.0, false)] {
                    // move one end of one feature
                    let mut moved = model(DATA_ARC, Edge::Fall, Quantity::Slew);
                    let bounds = &mut moved.bounds;
                    let range = [&mut bounds.vdd, &mut bounds.temp, &mut bounds.ln_slew, &mut bounds.ln_load]
                        .into_iter()
                        .nth(feature)
                        .unwrap();
                    let step = shift * RANGE_TOLERANCE * (range.max - range.min);
                    if upper {
                        range.max += step;
                    } else {
                        range.min -= step;
                    }
                    put(&mut models, &path, &moved);

                    // read it
                    let read = models.read_model(&data, Edge::Fall, Quantity::Slew);
                    let end = if upper { "upper" } else { "lower" };
                    if accepted {
                        assert!(read.is_ok(), "{name} {end} end just inside: {:?}", read.err());
                    } else {
                        let error = format!("{:#}", read.unwrap_err());
                        assert!(error.contains(&format!("normalised over {name}")), "{name} {end}: {error}");
                    }
                }
            }
        }

        // widen the load to ln 2.0, then narrow it
        for ln_load_max in [2.0, 0.01_f64.ln()] {
            let mut moved = model(DATA_ARC, Edge::Fall, Quantity::Slew);
            moved.bounds.ln_load.max = ln_load_max;
            put(&mut models, &path, &moved);
            let error = format!("{:#}", models.read_model(&data, Edge::Fall, Quantity::Slew).unwrap_err());
            println!("  ln_load.max {ln_load_max:.3}: {error}");
            assert!(error.contains("sampled over 0.0005 pF to 0.076"), "{error}");
        }
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn a_tristate_output_needs_a_z_capacitance_above_zero() {
        println!("models: a tri-state output without a finite Z capacitance above zero is refused when read");
        // read the largest state
        let build = fixture("z-good", &summary());
        let models = CellModels::open(&build, &kit_cell(), &expected()).unwrap();
        assert!((models.z_capacitance(CORNER, "Y").unwrap() - 0.00155).abs() < 1e-15);
        assert!(models.z_capacitance("tt_100C_1v80", "Y").is_err(), "a corner without capacitances");
        std::fs::remove_dir_all(&build).unwrap();

        // spoil the Z record
        let spoiled = |change: &dyn Fn(&mut CellSummary)| {
            let mut summary = summary();
            change(&mut summary);
            summary
        };
        fn corner(summary: &mut CellSummary) -> &mut BTreeMap<String, PinCapacitance> {
            summary.capacitance.get_mut(CORNER).unwrap()
        }
        let cases: Vec<(&str, CellSummary, &str)> = vec![
            (
                "no Z",
                spoiled(&|summary| {
                    corner(summary).remove("Y");
                }),
                "tri-state output Y has no Z capacitance at tt_025C_1v80",
            ),
            (
                "zero",
                spoiled(&|summary| corner(summary).get_mut("Y").unwrap().states[1].falling_ramp = 0.0),
                "pin Y at tt_025C_1v80 has a capacitance of 0 pF",
            ),
            (
                "negative",
                spoiled(&|summary| corner(summary).get_mut("Y").unwrap().states[0].rising_ramp = -0.001),
                "a capacitance of -0.001 pF",
            ),
            (
                "no state",
                spoiled(&|summary| corner(summary).get_mut("Y").unwrap().states.clear()),
                "pin Y at tt_025C_1v80 has no capacitance reading",
            ),
            ("no corner", spoiled(&|summary| summary.capacitance.clear()), "records no pin capacitance"),
        ];
        for (what, summary, message) in cases {
            let build = fixture("z-bad", &summary);
            let error = open_error(&build, &expected());
            println!("  {what}: {error}");
            assert!(error.contains(message), "{what}: {error}");
            std::fs::remove_dir_all(&build).unwrap();
        }

        // check the readings that JSON cannot carry
        let mut endless = summary();
        corner(&mut endless).get_mut("Y").unwrap().states[1].rising_ramp = f64::INFINITY;
        let error = format!("{:#}", endless.check().unwrap_err());
        assert!(error.contains("capacitance of inf pF"), "{error}");
        let mut built = CellModels {
            folder: PathBuf::new(),
            summary: summary(),
            tristate: ["Y".to_string()].into(),
            corners: [CORNER.to_string()].into(),
        };
        corner(&mut built.summary).get_mut("Y").unwrap().states = Vec::new();
        assert!(built.z_capacitance(CORNER, "Y").is_err(), "an unchecked empty record gives no Z capacitance");
        let build = fixture("z-text", &summary());
        let path = summary_path(&build.join("models"), CELL);
        let text = std::fs::read_to_string(&path).unwrap().replacen("0.0016", "1e999", 1);
        std::fs::write(&path, text).unwrap();
        let error = open_error(&build, &expected());
        println!("  1e999: {error}");
        assert!(error.contains("does not parse"), "{error}");
        std::fs::remove_dir_all(&build).unwrap();

        // give a combinational output no Z capacitance
        let mut data_only = summary();
        data_only.arcs.retain(|arc| !arc.is_tristate());
        corner(&mut data_only).remove("Y");
        let build = fixture("z-data", &data_only);
        let models = CellModels::open(&build, &combinational_kit_cell(), &expected()).unwrap();
        assert_eq!(models.z_capacitance(CORNER, "Y").unwrap(), 0.0);
        std::fs::remove_dir_all(&build).unwrap();
    }

    /// tbuf_demo with Y made a plain output
    fn combinational_kit_cell() -> KitCell {
        let mut cell = kit_cell();
        cell.outputs.iter_mut().for_each(|(_, three_state)| *three_state = None);
        cell
    }

    #[test]
    fn the_kits_three_state_decides_which_outputs_need_a_z() {
        println!("models: an output that the kit tri-states needs its Z whatever arcs the summary holds");
        // drop the tri-state arcs and the Z
        let mut bare = summary();
        bare.arcs.retain(|arc| !arc.is_tristate());
        bare.capacitance.get_mut(CORNER).unwrap().remove("Y");
        let build = fixture("z-kit", &bare);
        let error = open_error(&build, &expected());
        println!("  no enable arc, no Z: {error}");
        assert!(error.contains("tri-state output Y has no Z capacitance at tt_025C_1v80"), "{error}");
        std::fs::remove_dir_all(&build).unwrap();

        // keep the Z without the arcs
        let mut no_arcs = summary();
        no_arcs.arcs.retain(|arc| !arc.is_tristate());
        let build = fixture("z-kit-arcs", &no_arcs);
        let models = CellModels::open(&build, &kit_cell(), &expected()).unwrap();
        assert!((models.z_capacitance(CORNER, "Y").unwrap() - 0.00155).abs() < 1e-15, "Z without tri-state arcs");
        std::fs::remove_dir_all(&build).unwrap();

        // offer a Z or a tri-state arc of an output that the kit does not tri-state
        let build = fixture("z-kit-plain", &summary());
        let error = format!("{:#}", CellModels::open(&build, &combinational_kit_cell(), &expected()).err().unwrap());
        println!("  Z of a plain output: {error}");
        assert!(error.contains("which the kit's cell does not tri-state"), "{error}");
        let mut arcs_only = summary();
        arcs_only.capacitance.get_mut(CORNER).unwrap().remove("Y");
        let error = format!("{:#}", arcs_only.check_kit(&combinational_kit_cell()).unwrap_err());
        println!("  enable arc of a plain output: {error}");
        assert!(error.contains(&format!("{ENABLE_ARC} enables or releases output Y")), "{error}");
        std::fs::remove_dir_all(&build).unwrap();

        // ask for a cell's summary under another cell's name
        let mut other = kit_cell();
        other.name = "sky130_fd_sc_hd__ebufn_1".to_string();
        let error = format!("{:#}", summary().check_kit(&other).unwrap_err());
        assert!(error.contains("was offered for the kit's sky130_fd_sc_hd__ebufn_1"), "{error}");
    }

    #[test]
    fn a_z_state_must_turn_the_driver_off() {
        println!("models: every Z state must make the kit's three_state true, or the summary is refused");
        // add a state with the driver on
        let mut on = summary();
        let z = on.capacitance.get_mut(CORNER).unwrap().get_mut("Y").unwrap();
        z.states.push(state(&[("A", true), ("EN_B", false)], 0.006, 0.006));
        let build = fixture("z-on", &on);
        let error = open_error(&build, &expected());
        println!("  driver on: {error}");
        assert!(
            error.contains("Z state {A: 1, EN_B: 0} of output Y at tt_025C_1v80 leaves the driver on")
                && error.contains("three_state (EN_B) is 0"),
            "{error}"
        );
        std::fs::remove_dir_all(&build).unwrap();

        // put the driver-on state first
        let mut first = on.clone();
        first.capacitance.get_mut(CORNER).unwrap().get_mut("Y").unwrap().states.reverse();
        assert!(format!("{:#}", first.check_kit(&kit_cell()).unwrap_err()).contains("{A: 1, EN_B: 0}"));

        // leave out the enable level or name an unknown input
        for (what, levels) in [("no enable", vec![("A", true)]), ("unknown", vec![("A", true), ("EN", true)])] {
            let mut garbled = summary();
            garbled.capacitance.get_mut(CORNER).unwrap().get_mut("Y").unwrap().states[0] =
                state(&levels, 0.0013, 0.0013);
            let error = format!("{:#}", garbled.check_kit(&kit_cell()).unwrap_err());
            println!("  {what}: {error}");
            assert!(error.contains("function variable EN_B has no value"), "{what}: {error}");
        }

        // name a pin that the kit's cell lacks
        let mut stranger = summary();
        let a = stranger.capacitance[CORNER]["A"].clone();
        stranger.capacitance.get_mut(CORNER).unwrap().insert("B".to_string(), a);
        let error = format!("{:#}", stranger.check_kit(&kit_cell()).unwrap_err());
        assert!(error.contains("capacitance of pin B, which the kit's cell lacks"), "{error}");
    }

    #[test]
    fn capacitances_measured_at_other_conditions_than_the_configured_corner_are_refused() {
        println!("models: a corner's capacitances must have been measured at the configured corner of that name");
        // measure tt_025C_1v80 at 1.60 V and 100 C
        let mut hot = summary();
        hot.conditions.insert(CORNER.to_string(), CornerConditions { supply: 1.6, temperature: 100.0, ..typical() });
        let build = fixture("conditions-hot", &hot);
        let error = open_error(&build, &expected());
        println!("  1.60 V, 100 C: {error}");
        assert!(
            error.contains("capacitances at tt_025C_1v80 were measured at process tt, 1.6 V, 100 C")
                && error.contains("the configured corner tt_025C_1v80 is at process tt, 1.8 V, 25 C")
                && error.contains("supply 1.6 against 1.8, temperature 100 against 25"),
            "{error}"
        );
        std::fs::remove_dir_all(&build).unwrap();

        // move the supply up or the temperature down, just inside and just past the tolerance
        for (name, recorded) in [("supply", 1.8), ("temperature", 25.0), ("temperature", 0.0)] {
            for (share, opened) in [(0.5, true), (2.0, false)] {
                let step = share * FACT_TOLERANCE * f64::max(recorded, 1.0);
                let (mut at, mut other) = (summary(), expected());
                let conditions = at.conditions.get_mut(CORNER).unwrap();
                let corner = other.corners.get_mut(CORNER).unwrap();
                if name == "supply" {
                    corner.supply = recorded + step;
                } else {
                    conditions.temperature = recorded;
                    corner.temperature = recorded - step;
                }
                let result = at.check_expected(&other);
                println!("  {name} {recorded} moved by {share} tolerances: {:?}", result.as_ref().err());
                assert_eq!(result.is_ok(), opened, "{name} {recorded} moved by {share}");
                if !opened {
                    assert!(format!("{:#}", result.unwrap_err()).contains(&format!("({name} ")));
                }
            }
        }

        // configure the corner at another process
        let mut slow = expected();
        slow.corners.get_mut(CORNER).unwrap().process = "ss".to_string();
        let error = format!("{:#}", summary().check_expected(&slow).unwrap_err());
        println!("  process: {error}");
        assert!(error.contains("(process tt against ss)"), "{error}");
        let mut mixed = summary();
        mixed.conditions.get_mut(CORNER).unwrap().process = "ss".to_string();
        let error = format!("{:#}", mixed.check_expected(&expected()).unwrap_err());
        assert!(error.contains("measured at process ss, but its models at tt"), "{error}");
    }

    #[test]
    fn the_conditions_of_every_corner_are_recorded_and_read_only_where_configured() {
        println!("models: each corner's capacitances carry their conditions, read at configured corners only");
        // drop or add one side
        let mut missing = summary();
        missing.conditions.clear();
        let error = format!("{:#}", missing.check().unwrap_err());
        println!("  no conditions: {error}");
        assert!(error.contains("records no conditions of the capacitances at tt_025C_1v80"), "{error}");
        let mut extra = summary();
        extra.conditions.insert("tt_100C_1v80".to_string(), CornerConditions { temperature: 100.0, ..typical() });
        let error = format!("{:#}", extra.check().unwrap_err());
        assert!(error.contains("conditions of corner tt_100C_1v80, but no capacitance there"), "{error}");
        let mut endless = summary();
        endless.conditions.get_mut(CORNER).unwrap().supply = f64::NAN;
        assert!(format!("{:#}", endless.check().unwrap_err()).contains("record process tt, NaN V"));

        // remove or garble the field in the file
        let build = fixture("conditions-file", &summary());
        let path = summary_path(&build.join("models"), CELL);
        let text = std::fs::read_to_string(&path).unwrap();
        let mut value: serde_json::Value = serde_json::from_str(&text).unwrap();
        value.as_object_mut().unwrap().remove("conditions");
        std::fs::write(&path, serde_json::to_string(&value).unwrap()).unwrap();
        let error = open_error(&build, &expected());
        println!("  no field: {error}");
        assert!(error.contains("missing field `conditions`"), "{error}");
        std::fs::write(&path, text.replacen("\"supply\": 1.8", "\"supply\": \"1v80\"", 1)).unwrap();
        assert!(open_error(&build, &expected()).contains("does not parse"));
        std::fs::remove_dir_all(&build).unwrap();

        // configure another corner only
        let build = fixture("conditions-other", &summary());
        let mut hot = expected();
        hot.corners = [("tt_100C_1v80".to_string(), CornerConditions { temperature: 100.0, ..typical() })].into();
        let models = CellModels::open(&build, &kit_cell(), &hot).unwrap();
        let error = format!("{:#}", models.z_capacitance(CORNER, "Y").unwrap_err());
        println!("  unconfigured corner: {error}");
        assert!(error.contains("corner tt_025C_1v80 is not configured"), "{error}");
        assert!(models.capacitance(CORNER).is_err());
        std::fs::remove_dir_all(&build).unwrap();
    }

    /// Charge work of the fixture's cell at the given corners, supplies and temperatures
    fn charge_work(runs: &[(&str, f64, f64)]) -> Characterisation {
        let capacitances: Vec<crate::plan::CapacitanceWork> = runs
            .iter()
            .map(|&(corner, supply, temperature)| crate::plan::CapacitanceWork {
                cell: CELL.to_string(),
                corner: corner.to_string(),
                pin: "A".to_string(),
                testbench: Testbench::Charge {
                    cell: CELL.to_string(),
                    inputs: vec!["A".to_string(), "EN_B".to_string()],
                    pin: "A".to_string(),
                    states: Vec::new(),
                    supply,
                    temperature,
                    slew: 0.1,
                    windows_ns: vec![1.0, 10.0],
                },
            })
            .collect();
        Characterisation {
            cells: vec![CELL.to_string()],
            only: Vec::new(),
            arcs: Vec::new(),
            testbenches: capacitances.iter().map(|item| item.testbench.clone()).collect(),
            capacitances,
        }
    }

    #[test]
    fn the_recorded_conditions_are_those_of_the_charge_runs() {
        println!("store: each corner records the supply and temperature of its charge runs, which must agree");
        let work = charge_work(&[(CORNER, 1.8, 25.0), (CORNER, 1.8, 25.0), ("ss_100C_1v60", 1.6, 100.0)]);
        let recorded = measured_at(&work, CELL, "tt").unwrap();
        assert_eq!(recorded[CORNER], typical());
        assert_eq!(recorded["ss_100C_1v60"], CornerConditions { supply: 1.6, temperature: 100.0, ..typical() });

        // let two runs of a corner disagree, in either order
        for runs in [[(CORNER, 1.8, 25.0), (CORNER, 1.6, 25.0)], [(CORNER, 1.8, 100.0), (CORNER, 1.8, 25.0)]] {
            let error = format!("{:#}", measured_at(&charge_work(&runs), CELL, "tt").unwrap_err());
            println!("  {error}");
            assert!(error.contains("pins at tt_025C_1v80 were measured at"), "{error}");
        }
        assert!(measured_at(&charge_work(&[]), CELL, "tt").unwrap().is_empty());
    }

    #[test]
    fn targets_pair_up_by_name() {
        println!("models: targets are found by name in any order; a missing, extra or repeated one is refused");
        // reverse the order
        let mut reversed = summary();
        reversed.arcs[1].targets.reverse();
        reversed.arcs[1].targets[0].worst_ratio = 0.9;
        let build = fixture("pairs", &reversed);
        let models = CellModels::open(&build, &kit_cell(), &expected()).unwrap();
        let enable = models.summary.arc(ENABLE_ARC).unwrap();
        let names = |edge: Edge| -> Vec<String> {
            enable
                .edge_reports(edge)
                .iter()
                .map(|(quantity, report)| format!("{} {}", quantity.name(), report.target))
                .collect()
        };
        assert_eq!(
            names(Edge::Rise),
            [format!("delay {ENABLE_ARC}_rise_delay"), format!("slew {ENABLE_ARC}_rise_slew")]
        );
        assert_eq!(
            names(Edge::Fall),
            [format!("delay {ENABLE_ARC}_fall_delay"), format!("slew {ENABLE_ARC}_fall_slew")]
        );
        assert_eq!((enable.edge_ratio(Edge::Rise), enable.edge_ratio(Edge::Fall)), (Some(0.5), Some(0.9)));
        std::fs::remove_dir_all(&build).unwrap();

        // spoil the targets of the enable arc
        let spoiled = |change: &dyn Fn(&mut Vec<TargetReport>)| {
            let mut summary = summary();
            change(&mut summary.arcs[1].targets);
            summary
        };
        let cases: Vec<(&str, CellSummary, String)> = vec![
            (
                "missing",
                spoiled(&|targets| {
                    targets.remove(2);
                }),
                format!("lacks target {ENABLE_ARC}_fall_delay"),
            ),
            (
                "extra",
                spoiled(&|targets| targets.push(report(&format!("{ENABLE_ARC}_rise_power"), 0.5, 0.3))),
                format!("holds target {ENABLE_ARC}_rise_power, which a three_state_enable arc does not have"),
            ),
            (
                "repeated",
                spoiled(&|targets| targets[3] = targets[2].clone()),
                format!("holds target {ENABLE_ARC}_fall_delay twice"),
            ),
            (
                "renamed",
                spoiled(&|targets| targets[0].target = format!("{DATA_ARC}_rise_delay")),
                format!("holds target {DATA_ARC}_rise_delay"),
            ),
        ];
        for (what, summary, message) in cases {
            let build = fixture("pairs-bad", &summary);
            let error = open_error(&build, &expected());
            println!("  {what}: {error}");
            assert!(error.contains(&message), "{what}: {error}");
            std::fs::remove_dir_all(&build).unwrap();
        }

        // name an arc after another timing group
        let mut misnamed = summary();
        misnamed.arcs[1].timing_type = "three_state_disable".to_string();
        assert!(format!("{:#}", misnamed.check().unwrap_err()).contains("holds the timing group of"));
        let mut twice = summary();
        twice.arcs.push(twice.arcs[0].clone());
        assert!(format!("{:#}", twice.check().unwrap_err()).contains("is listed twice"));
    }

    #[test]
    fn an_edge_is_written_up_to_the_write_bound() {
        println!("models: an edge is written at a write ratio of 1.0 and under, left out just past it");
        for (ratio, written) in [(0.99, true), (1.0, true), (1.01, false)] {
            let mut arc = arc(DATA_ARC, "combinational");
            arc.targets[3].worst_ratio = ratio;
            println!("  fall slew write ratio {ratio}: written {}", arc.edge_written(Edge::Fall));
            assert_eq!(arc.edge_written(Edge::Fall), written, "{ratio}");
            assert!(arc.edge_written(Edge::Rise), "the other edge keeps its own ratio");
        }
        let mut bare = arc(DATA_ARC, "combinational");
        bare.targets.clear();
        assert!(!bare.edge_written(Edge::Rise), "an edge without targets is not written");

        // a NaN ratio in either order leaves the edge out and fails the summary check
        for (delay, slew) in [(f64::NAN, 0.5), (0.5, f64::NAN)] {
            let mut arc = arc(DATA_ARC, "combinational");
            arc.targets[2].worst_ratio = delay;
            arc.targets[3].worst_ratio = slew;
            assert!(arc.edge_ratio(Edge::Fall).unwrap().is_nan(), "{delay} {slew}");
            assert!(!arc.edge_written(Edge::Fall), "a NaN ratio is written ({delay}, {slew})");
            let error = format!("{:#}", arc.check().unwrap_err());
            assert!(error.contains("not a finite figure of zero or more"), "{error}");
        }
        let mut negative = arc(DATA_ARC, "combinational");
        negative.targets[0].worst_ratio = -0.5;
        assert!(negative.check().is_err(), "a negative ratio is taken");
    }

    #[test]
    fn an_edge_is_served_up_to_the_use_bound_and_its_ratio_is_the_worst() {
        println!("models: an edge is served at a use ratio of 1.0 and under, refused just past it");
        for (ratio, served) in [(0.99, true), (1.0, true), (1.01, false), (1.5, false)] {
            let mut arc = arc(DATA_ARC, "combinational");
            arc.targets[1].use_ratio = Some(ratio);
            println!("  rise slew use ratio {ratio}: served {}", arc.edge_served(Edge::Rise));
            assert_eq!(arc.edge_served(Edge::Rise), served, "{ratio}");
            assert!(arc.edge_served(Edge::Fall), "the other edge keeps its own ratio");
        }
        let mut unknown = arc(DATA_ARC, "combinational");
        unknown.targets[0].use_ratio = None;
        assert!(!unknown.edge_served(Edge::Rise), "an unknown use ratio is not served");

        println!("models: the edge ratio is the worst of its targets in either order");
        for (delay, slew) in [(0.4, 1.2), (1.2, 0.4)] {
            let mut arc = arc(DATA_ARC, "combinational");
            arc.targets[2].worst_ratio = delay;
            arc.targets[3].worst_ratio = slew;
            assert_eq!(arc.edge_ratio(Edge::Fall), Some(1.2));
            assert_eq!(arc.edge_ratio(Edge::Rise), Some(0.5));
        }
    }
}
