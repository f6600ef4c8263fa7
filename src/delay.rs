// guts delay

use crate::condition::Condition;
use crate::config::Config;
use crate::fit::{Model, Range, RANGE_TOLERANCE};
use crate::kit::{self, Kit};
use crate::models::{ArcSummary, CellModels, Expected, KitCell};
use crate::target::{Edge, Quantity};
use crate::{liberty, plan};
use anyhow::{bail, ensure, Context, Result};
use std::fmt::Write as _;
use std::path::Path;

/// One query of `guts delay`, in V, C, ns and pF. The load is the total net capacitance.
#[derive(Debug, Clone, PartialEq)]
pub struct Query {
    pub cell: String,
    pub related: Option<String>,
    pub timing_type: Option<String>,
    pub sense: Option<String>,
    pub all: bool,
    pub supply: f64,
    pub temperature: f64,
    pub slew: f64,
    pub load: f64,
}

/// Value of one target at the query
#[derive(Debug, Clone, PartialEq)]
pub struct Value {
    pub edge: Edge,
    pub quantity: Quantity,
    pub ns: f64,
}

/// Answer for one output edge of an arc: its values, or why they are refused
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeAnswer {
    pub edge: Edge,
    pub values: Result<Vec<Value>, String>,
    /// Whether the edge is written to Liberty
    pub written: bool,
    /// Worst error of the edge's models over the write bound
    pub write_ratio: f64,
}

/// Answer for one arc
#[derive(Debug, Clone)]
pub struct ArcAnswer {
    pub arc: ArcSummary,
    /// The load outside the cell that the models were queried with, in pF
    pub external_load: f64,
    pub edges: Vec<EdgeAnswer>,
}

/// Arcs of a cell that a query names, in the order of the summary
pub fn select<'a>(models: &'a CellModels, query: &Query) -> Result<Vec<&'a ArcSummary>> {
    let arcs = &models.summary.arcs;
    let listing = || arcs.iter().map(describe).collect::<Vec<_>>().join("; ");
    if query.all {
        ensure!(
            query.related.is_none() && query.timing_type.is_none() && query.sense.is_none(),
            "--all takes no --related, --type or --sense"
        );
        return Ok(arcs.iter().collect());
    }

    // match pin, type and sense
    let related = query.related.as_deref().context("give --related PIN and --type TIMING_TYPE, or --all")?;
    let timing_type = query.timing_type.as_deref().context("give --type TIMING_TYPE with --related")?;
    let found: Vec<&ArcSummary> = arcs
        .iter()
        .filter(|arc| arc.related_pin == related && arc.timing_type == timing_type)
        .filter(|arc| query.sense.as_deref().is_none_or(|sense| arc.timing_sense == sense))
        .collect();
    match found.as_slice() {
        [] => bail!(
            "{} has no arc from {related} of type {timing_type}{}; its arcs are {}",
            query.cell,
            query.sense.as_deref().map(|sense| format!(" and sense {sense}")).unwrap_or_default(),
            listing()
        ),
        [arc] => Ok(vec![*arc]),
        _ => bail!(
            "{} has {} arcs from {related} of type {timing_type}, so give --sense: {}",
            query.cell,
            found.len(),
            found.iter().map(|arc| describe(arc)).collect::<Vec<_>>().join("; ")
        ),
    }
}

fn describe(arc: &ArcSummary) -> String {
    format!("{} to {} {} {}", arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense)
}

/// Refuse a value outside a model's fitted range, in the normalised units that the model judges
/// it by, with the range in the user's units
fn within(name: &str, unit: &str, value: f64, range: Range, shown: &dyn Fn(f64) -> f64, raw: f64) -> Result<()> {
    let x = (raw - range.min) / (range.max - range.min);
    ensure!(
        x.is_finite() && (-RANGE_TOLERANCE..=1.0 + RANGE_TOLERANCE).contains(&x),
        "{name} {value} {unit} is outside the fitted range {:.6} {unit} to {:.6} {unit}",
        shown(range.min),
        shown(range.max)
    );
    Ok(())
}

/// Refuse a query outside the range of a model. The load is the total, `z` the output's own
/// Z capacitance, so its range is the fitted external range plus `z`.
pub fn check_range(model: &Model, query: &Query, z: f64) -> Result<()> {
    let bounds = &model.bounds;
    within("supply", "V", query.supply, bounds.vdd, &|value| value, query.supply)?;
    within("temperature", "C", query.temperature, bounds.temp, &|value| value, query.temperature)?;
    ensure!(query.slew > 0.0 && query.slew.is_finite(), "slew {} ns is not above zero", query.slew);
    within("slew", "ns", query.slew, bounds.ln_slew, &f64::exp, query.slew.ln())?;
    let external = query.load - z;
    ensure!(
        external > 0.0,
        "load {} pF is not above the Z capacitance {z:.6} pF of the output; the load is the total net capacitance, the output's own included",
        query.load
    );
    within("load", "pF", query.load, bounds.ln_load, &|ln_load: f64| ln_load.exp() + z, external.ln())
}

/// Answer one arc at the query. Each edge is served by its models when every one meets the use
/// case 1 bound out of fold, written to Liberty or not, and refused with its error otherwise.
pub fn answer(models: &CellModels, arc: &ArcSummary, query: &Query, z: f64) -> Result<ArcAnswer> {
    let condition =
        Condition { supply: query.supply, temperature: query.temperature, slew: query.slew, load: query.load - z };
    let mut edges = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        // gather the edge's targets
        let targets = arc.edge_reports(edge);
        if targets.is_empty() {
            continue;
        }
        let write_ratio = arc.edge_ratio(edge).unwrap_or(f64::INFINITY);

        // refuse an edge whose models miss the use bound, naming the worst
        if !arc.edge_served(edge) {
            let report = targets
                .iter()
                .map(|(_, report)| *report)
                .max_by(|left, right| {
                    left.use_ratio.unwrap_or(f64::INFINITY).total_cmp(&right.use_ratio.unwrap_or(f64::INFINITY))
                })
                .context("an edge without targets")?;
            let ratio = report.use_ratio.map_or("unknown".to_string(), |ratio| format!("{ratio:.2}"));
            edges.push(EdgeAnswer {
                edge,
                values: Err(format!(
                    "{} misses {} on its out-of-fold, test or selection points ({ratio} times), as listed in signoff/pending",
                    report.target, report.use_bound
                )),
                written: false,
                write_ratio,
            });
            continue;
        }

        // evaluate each model
        let mut values = Vec::new();
        for (quantity, _) in &targets {
            let model = models.summary_model(arc, edge, *quantity)?;
            check_range(&model, query, z)?;
            let ns = model.predictor()?.predict(&condition)?;
            values.push(Value { edge, quantity: *quantity, ns });
        }
        edges.push(EdgeAnswer { edge, values: Ok(values), written: write_ratio <= 1.0, write_ratio });
    }
    Ok(ArcAnswer { arc: arc.clone(), external_load: query.load - z, edges })
}

/// Name of an output edge: Z to 0 or 1 for tri-state timing, 0 or 1 to Z for a disable arc
pub fn edge_name(arc: &ArcSummary, edge: Edge) -> &'static str {
    match (arc.timing_type.as_str(), edge) {
        ("three_state_disable", Edge::Rise) => "0 to Z",
        ("three_state_disable", Edge::Fall) => "1 to Z",
        (_, Edge::Rise) => "rise",
        (_, Edge::Fall) => "fall",
    }
}

/// Answer as text, an arc a block
pub fn text(cell: &str, query: &Query, answers: &[ArcAnswer]) -> Result<String> {
    let mut text = String::new();
    for answer in answers {
        let arc = &answer.arc;
        writeln!(
            text,
            "{cell} {} at {} V, {} C, slew {} ns, load {} pF ({:.6} pF outside the cell):",
            describe(arc),
            query.supply,
            query.temperature,
            query.slew,
            query.load,
            answer.external_load
        )?;
        for edge in &answer.edges {
            let name = edge_name(arc, edge.edge);
            match &edge.values {
                Ok(values) => {
                    let parts: Vec<String> =
                        values.iter().map(|value| format!("{} {:.6} ns", value.quantity.name(), value.ns)).collect();
                    let status = if edge.written {
                        "written".to_string()
                    } else {
                        let figure = liberty::build::miss_figure(edge.write_ratio);
                        format!("served, left out of the Liberty at {figure} times the write bound")
                    };
                    writeln!(text, "  {name}: {} ({status})", parts.join(", "))?;
                }
                Err(reason) => writeln!(text, "  {name}: refused, {reason}")?,
            }
        }
    }
    Ok(text)
}

fn json_string(value: &str) -> String {
    serde_json::to_string(value).unwrap_or_else(|_| "\"\"".to_string())
}

/// Answer as JSON, one object an edge on a line, with the units in the keys
pub fn json(cell: &str, query: &Query, folder: &str, answers: &[ArcAnswer]) -> String {
    let mut lines = String::new();
    for answer in answers {
        let arc = &answer.arc;
        for edge in &answer.edges {
            let mut fields = vec![
                format!("\"cell\": {}", json_string(cell)),
                format!("\"related_pin\": {}", json_string(&arc.related_pin)),
                format!("\"pin\": {}", json_string(&arc.pin)),
                format!("\"timing_type\": {}", json_string(&arc.timing_type)),
                format!("\"timing_sense\": {}", json_string(&arc.timing_sense)),
                format!("\"edge\": {}", json_string(edge_name(arc, edge.edge))),
                format!("\"supply_v\": {}", query.supply),
                format!("\"temperature_c\": {}", query.temperature),
                format!("\"input_slew_ns\": {}", query.slew),
                format!("\"load_pf\": {}", query.load),
                format!("\"external_load_pf\": {}", answer.external_load),
                format!("\"models\": {}", json_string(folder)),
            ];
            match &edge.values {
                Ok(values) => {
                    for value in values {
                        let key = match value.quantity {
                            Quantity::Delay => "delay_ns",
                            Quantity::Slew => "output_slew_ns",
                        };
                        fields.push(format!("\"{key}\": {}", value.ns));
                    }
                    fields.push(format!("\"written\": {}", edge.written));
                }
                Err(reason) => fields.push(format!("\"refused\": {}", json_string(reason))),
            }
            lines.push_str(&format!("{{{}}}\n", fields.join(", ")));
        }
    }
    lines
}

/// Own Z capacitance of an output at the reference corner in pF, zero for a combinational output
pub fn z_capacitance(config: &Config, models: &CellModels, pin: &str) -> Result<f64> {
    models.z_capacitance(&config.reference_corner, pin)
}

/// What the models of a cell must have been measured under, the configured process and corners
/// and the header of the kit's Liberty at the reference corner, and the cell as that Liberty ships
/// it
pub fn expected(config: &Config, cell: &str) -> Result<(Expected, KitCell)> {
    let kit = Kit::from_env()?;
    let (header, cells) = liberty::read::read_file(&kit.liberty(&config.reference_corner), &[cell])?;
    let process = plan::process(config, &kit::model_sections(&kit.model_library())?)?;
    let shipped = cells.into_iter().next().with_context(|| format!("the kit ships no cell {cell}"))?;
    Ok((liberty::build::expected(&header, &process, config)?, liberty::build::kit_cell(&shipped)))
}

/// `guts delay`. Every answer comes from the model files. A query outside the fitted range or with
/// an unknown name is refused, and so is an edge without a served model.
/// A folder as the user would type it: relative to the working folder where it lies below it
pub fn shown(folder: &Path) -> String {
    let relative = std::env::current_dir().ok().and_then(|here| folder.strip_prefix(here).ok().map(Path::to_path_buf));
    relative.unwrap_or_else(|| folder.to_path_buf()).display().to_string()
}

/// Refuse a build path that exists but is no folder. Its models would otherwise give way to the
/// committed ones without a word.
pub fn check_build(build: &Path) -> Result<()> {
    ensure!(
        !build.exists() || build.is_dir(),
        "--build {} is not a folder, so guts delay cannot read the models of a build from it",
        build.display()
    );
    Ok(())
}

pub fn run(config: &Config, build: &Path, query: &Query, as_json: bool) -> Result<()> {
    check_build(build)?;

    // open the cell's models
    ensure!(
        config.cells.contains(&query.cell),
        "cell {} is not a cell of the configuration, which has {}",
        query.cell,
        config.cells.join(", ")
    );
    let (expected, shipped) = expected(config, &query.cell)?;
    let models = CellModels::open(build, &shipped, &expected)?;
    let folder = shown(&models.folder);
    eprintln!("guts delay: models of {} from {folder}", query.cell);

    // answer each arc
    let mut answers = Vec::new();
    for arc in select(&models, query)? {
        let z = z_capacitance(config, &models, &arc.pin)?;
        answers.push(answer(&models, arc, query, z)?);
    }

    // print and judge
    if as_json {
        print!("{}", json(&query.cell, query, &folder, &answers));
    } else {
        print!("{}", text(&query.cell, query, &answers)?);
    }
    let refused: Vec<String> = answers
        .iter()
        .flat_map(|answer| {
            answer.edges.iter().filter_map(move |edge| {
                edge.values
                    .as_ref()
                    .err()
                    .map(|reason| format!("{} {}: {reason}", answer.arc.arc, edge_name(&answer.arc, edge.edge)))
            })
        })
        .collect();
    // A refused edge fails a query of one arc. A listing of every arc prints its refusals and
    // passes.
    if !query.all && !refused.is_empty() {
        bail!("refused: {}", refused.join("; "));
    }
    Ok(())
}

/// Most answers that `guts delay --benchmark` times, some seconds at the microseconds that a query
/// of every arc of a cell takes
pub const MOST_QUERIES: usize = 1_000_000;

/// `guts delay --benchmark COUNT`: the time of COUNT answers of the queried arcs from models that
/// are already read, against one libngspice run of the same point in a fresh worker, in one run
pub fn benchmark(config: &Config, build: &Path, query: &Query, count: usize, as_json: bool) -> Result<()> {
    ensure!(count > 0 && count <= MOST_QUERIES, "--benchmark takes 1 to {MOST_QUERIES} queries, not {count}");
    check_build(build)?;

    // read the models once
    let (expected, shipped) = expected(config, &query.cell)?;
    let models = CellModels::open(build, &shipped, &expected)?;
    let arcs = select(&models, query)?;
    let mut served = Vec::new();
    for arc in &arcs {
        let z = z_capacitance(config, &models, &arc.pin)?;
        for edge in [Edge::Rise, Edge::Fall].into_iter().filter(|edge| arc.edge_served(*edge)) {
            for (quantity, _) in arc.edge_reports(edge) {
                let model = models.summary_model(arc, edge, quantity)?;
                check_range(&model, query, z)?;
                served.push((model, z));
            }
        }
    }
    ensure!(!served.is_empty(), "no served model of the queried arcs to time");
    let predictors = served.iter().map(|(model, _)| model.predictor()).collect::<Result<Vec<_>>>()?;

    // time the queries
    let started = std::time::Instant::now();
    let mut total = 0.0;
    for k in 0..count {
        // move the slew by a part in 10^12 so that no query repeats the last one
        let slew = query.slew * (1.0 - 1e-12 * (k % 2) as f64);
        for (predictor, (_, z)) in predictors.iter().zip(&served) {
            let condition =
                Condition { supply: query.supply, temperature: query.temperature, slew, load: query.load - z };
            total += predictor.predict(&condition)?;
        }
    }
    let per_query = started.elapsed().as_secs_f64() / count as f64;
    ensure!(total.is_finite(), "a query gave a value that is not finite");

    // run the same point once in libngspice
    let shipped = crate::plan::Shipped::read(config)?;
    let plan = shipped.plan(&query.cell)?;
    let settle = config.settle.get(&query.cell).with_context(|| format!("no settle estimate for {}", query.cell))?;
    let mut testbenches = Vec::new();
    for arc in &arcs {
        let planned =
            plan.arcs.iter().find(|planned| planned.key.name() == arc.arc).context("an arc the plan lacks")?;
        let z = z_capacitance(config, &models, &arc.pin)?;
        testbenches.push(crate::plan::Testbench::Arc {
            cell: query.cell.clone(),
            inputs: plan.inputs.clone(),
            arc: planned.clone(),
            netlist: crate::plan::Netlist::Kit,
            conditions: vec![Condition {
                supply: query.supply,
                temperature: query.temperature,
                slew: query.slew,
                load: query.load - z,
            }],
            settle: settle.clone(),
        });
    }
    let scratch = build.join("benchmark");
    if scratch.exists() {
        std::fs::remove_dir_all(&scratch).with_context(|| format!("emptying {}", scratch.display()))?;
    }
    let simulator = crate::simulate::Simulator::open(&shipped.kit, &shipped.header, &shipped.process, &scratch, 1)?;
    simulator.run(&testbenches, "benchmark")?;
    let timing = simulator.timing();
    let runs = simulator.tally().simulated;

    // print the ratio
    ensure!(per_query > 0.0, "{count} queries took no measurable time; give a larger count");
    let (ratio, with_loads) = (timing.runs / per_query, (timing.runs + timing.loads) / per_query);
    if as_json {
        let figures = serde_json::json!({
            "cell": query.cell,
            "queries": count,
            "arcs": arcs.len(),
            "models": served.len(),
            "query_us": per_query * 1e6,
            "transients": runs,
            "transients_s": timing.runs,
            "loads_s": timing.loads,
            "ratio": ratio,
            "ratio_with_loads": with_loads,
        });
        println!("{figures}");
        return Ok(());
    }
    println!("{count} queries of {} arcs ({} models): {:.3} us a query", arcs.len(), served.len(), per_query * 1e6);
    println!(
        "libngspice, the same point: {runs} transients in {:.4} s, the testbench loads in {:.3} s",
        timing.runs, timing.loads
    );
    println!("ratio: {ratio:.3e} against the transients alone, {with_loads:.3e} with the loads");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn folders_below_the_working_folder_are_shown_relative() {
        println!("model folder: relative below the working folder, whole elsewhere");
        let here = std::env::current_dir().unwrap();
        assert_eq!(shown(&here.join("models")), "models");
        assert_eq!(shown(Path::new("/nokit/models")), "/nokit/models");
    }
}
