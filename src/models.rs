// Model files and cell summaries

use crate::condition::Condition;
use crate::fit::arc::{ArcFit, TargetReport};
use crate::fit::Model;
use crate::measure::{Capacitances, PinCapacitance};
use crate::plan::arcs::{Arc, ArcKey, CellPlan};
use crate::plan::load::{external_load, written_index};
use crate::plan::{Characterisation, Shipped};
use crate::target::{targets, Edge, Quantity};
use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// What `guts run` keeps of a cell besides its models
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellSummary {
    pub generated: String,
    pub cell: String,
    /// Pin capacitances in pF at each written corner
    pub capacitance: BTreeMap<String, BTreeMap<String, PinCapacitance>>,
    pub arcs: Vec<ArcSummary>,
    /// Arcs of the shipped cell that guts does not build yet, with the reason
    #[serde(default)]
    pub not_built: Vec<NotBuilt>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct NotBuilt {
    pub arc: String,
    pub reason: String,
}

/// An arc as it was characterised: its timing group by Liberty's own names,
/// the grid of its sample and its fit
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ArcSummary {
    pub arc: String,
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub when: Option<String>,
    /// Shipped index_1 in ns
    pub slews: Vec<f64>,
    /// External loads in pF
    pub loads: Vec<f64>,
    pub admitted: bool,
    pub targets: Vec<TargetReport>,
}

impl ArcSummary {
    fn new(arc: &Arc, admitted: bool, targets: Vec<TargetReport>) -> ArcSummary {
        ArcSummary {
            arc: arc.key.name(),
            related_pin: arc.key.related.clone(),
            pin: arc.key.output.clone(),
            timing_type: arc.key.timing_type.liberty_name().to_string(),
            timing_sense: arc.key.sense.liberty_name().to_string(),
            when: arc.when.clone(),
            slews: arc.slews.clone(),
            loads: arc.loads.clone(),
            admitted,
            targets,
        }
    }

    /// Its targets, by its timing type
    pub fn target_list(&self) -> &'static [(Edge, Quantity)] {
        targets(&self.timing_type)
    }

    /// Quantities and reports of the targets of one output edge
    pub fn edge_reports(&self, edge: Edge) -> Vec<(Quantity, &TargetReport)> {
        self.target_list()
            .iter()
            .zip(&self.targets)
            .filter(|((target_edge, _), _)| *target_edge == edge)
            .map(|((_, quantity), report)| (*quantity, report))
            .collect()
    }

    /// Worst ratio to the write bound of the targets of one output edge, None for an edge without
    /// targets
    pub fn edge_ratio(&self, edge: Edge) -> Option<f64> {
        self.edge_reports(edge).iter().map(|(_, report)| report.worst_ratio).reduce(f64::max)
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
}

impl CellSummary {
    pub fn arc(&self, name: &str) -> Result<&ArcSummary> {
        self.arcs
            .iter()
            .find(|known| known.arc == name)
            .with_context(|| format!("{} has no summary of arc {name}", self.cell))
    }
}

pub fn model_path(folder: &Path, cell: &str, arc: &ArcKey, edge: Edge, quantity: Quantity) -> PathBuf {
    target_path(folder, cell, &arc.name(), edge, quantity)
}

fn target_path(folder: &Path, cell: &str, arc: &str, edge: Edge, quantity: Quantity) -> PathBuf {
    folder.join(cell).join(format!("{arc}_{}_{}.json", edge.name(), quantity.name()))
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
    serde_json::from_str(&text).with_context(|| format!("{} does not parse", path.display()))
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
}

impl CellModels {
    pub fn open(build: &Path, cell: &str) -> Result<CellModels> {
        // read the summary found
        let folder = model_folder(build, cell)?;
        let summary = read_summary(&summary_path(&folder, cell))?;

        // check it names the cell
        ensure!(
            summary.cell == cell,
            "{} holds the summary of {}",
            summary_path(&folder, cell).display(),
            summary.cell
        );
        Ok(CellModels { folder, summary })
    }

    pub fn model(&self, arc: &ArcKey, edge: Edge, quantity: Quantity) -> Result<Model> {
        Model::read(model_path(&self.folder, &self.summary.cell, arc, edge, quantity))
    }

    /// The models of an arc, in the order of its targets
    pub fn arc_models(&self, arc: &ArcKey) -> Result<Vec<Model>> {
        arc.targets().iter().map(|&(edge, quantity)| self.model(arc, edge, quantity)).collect()
    }

    /// Model of one target of a summarised arc
    pub fn summary_model(&self, arc: &ArcSummary, edge: Edge, quantity: Quantity) -> Result<Model> {
        Model::read(target_path(&self.folder, &self.summary.cell, &arc.arc, edge, quantity))
    }

    /// Queries of the targets of an arc, in their order, for an output whose own Z capacitance is
    /// `z` pF
    pub fn queries(&self, arc: &ArcSummary, z: f64) -> Result<Vec<Query>> {
        arc.target_list()
            .iter()
            .map(|&(edge, quantity)| {
                let model = Model::read(target_path(&self.folder, &self.summary.cell, &arc.arc, edge, quantity))?;
                Ok(Query { model, z })
            })
            .collect()
    }

    /// Capacitances of the pins at a written corner
    pub fn capacitance(&self, corner: &str) -> Result<&BTreeMap<String, PinCapacitance>> {
        self.summary
            .capacitance
            .get(corner)
            .with_context(|| format!("{} has no capacitances at {corner}", self.summary.cell))
    }
}

/// Write the model files and the summary of a cell into build/models. With
/// `only` naming some arcs, the cell's other arcs keep the models and
/// figures of its last run.
pub fn store(
    build: &Path,
    generated: &str,
    plan: &CellPlan,
    fits: &[ArcFit],
    capacitance: BTreeMap<String, BTreeMap<String, PinCapacitance>>,
    only: &[String],
) -> Result<CellSummary> {
    // open any earlier models
    let cell = &plan.cell.name;
    let models = build.join("models");
    let earlier = if only.is_empty() { None } else { Some(CellModels::open(build, cell)?) };

    // summarise each arc
    let mut arcs = Vec::new();
    for arc in &plan.arcs {
        // keep arcs not asked for
        if let Some(earlier) = &earlier {
            if !only.contains(&arc.key.name()) {
                arcs.push(earlier.summary.arc(&arc.key.name()).context("the last run's summary")?.clone());

                // copy their model files
                for &(edge, quantity) in arc.key.targets() {
                    let (from, to) = (
                        model_path(&earlier.folder, cell, &arc.key, edge, quantity),
                        model_path(&models, cell, &arc.key, edge, quantity),
                    );
                    if from != to {
                        std::fs::create_dir_all(to.parent().unwrap())?;
                        std::fs::copy(&from, &to).with_context(|| format!("copying {}", from.display()))?;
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
        arcs.push(ArcSummary::new(arc, fit.admitted(), fit.reports.clone()));
    }

    // write the cell summary
    let not_built =
        plan.left_out.iter().map(|(key, reason)| NotBuilt { arc: key.name(), reason: reason.clone() }).collect();
    let summary = CellSummary { generated: generated.to_string(), cell: cell.clone(), capacitance, arcs, not_built };
    let path = summary_path(&models, cell);
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, first_line_json(&summary)?)?;
    Ok(summary)
}

pub fn store_all(
    build: &Path,
    generated: &str,
    shipped: &Shipped,
    work: &Characterisation,
    fits: &[ArcFit],
    mut capacitances: Capacitances,
) -> Result<Vec<CellSummary>> {
    let mut summaries = Vec::new();
    for cell in &work.cells {
        let capacitance = capacitances.remove(cell).unwrap_or_default();
        summaries.push(store(build, generated, shipped.plan(cell)?, fits, capacitance, &work.only)?);
    }
    Ok(summaries)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn empty_build(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("guts-models-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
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
}
