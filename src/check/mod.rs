// Own checks

pub mod pending;

use crate::config::Config;
use crate::deck::{self, BenchKind, Condition, SideState, Wiring};
use crate::fit::Model;
use crate::function::Expr;
use crate::liberty::{self, Cell, Direction, Header, Table};
use crate::plan::{self, Set, TARGETS};
use crate::run::{self, Bench, Context, Netlist, Tally};
use crate::table::{self, Tolerance};
use anyhow::{bail, ensure, Context as _, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// One compared value
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub what: String,
    pub expected: f64,
    pub measured: f64,
    /// |expected - measured| / max(relative |measured|, absolute)
    pub ratio: f64,
}

impl Comparison {
    pub fn new(what: String, expected: f64, measured: f64, tolerance: Tolerance) -> Comparison {
        let allowed = (tolerance.relative * measured.abs()).max(tolerance.absolute);
        let ratio = if expected.is_finite() && measured.is_finite() {
            (expected - measured).abs() / allowed
        } else {
            f64::INFINITY
        };
        Comparison { what, expected, measured, ratio }
    }

    pub fn passes(&self) -> bool {
        self.ratio <= 1.0
    }
}

/// Worst comparison, the first of equal ones
pub fn worst(comparisons: &[Comparison]) -> Option<&Comparison> {
    comparisons.iter().fold(None, |worst: Option<&Comparison>, item| match worst {
        Some(known) if known.ratio >= item.ratio => Some(known),
        _ => Some(item),
    })
}

/// Verdict of a check from its comparisons and failed runs; a check with
/// nothing compared fails, because it proved nothing
pub fn verdict(name: &str, comparisons: &[Comparison], failures: &[String]) -> Result<()> {
    let misses: Vec<&Comparison> = comparisons.iter().filter(|item| !item.passes()).collect();
    for failure in failures {
        eprintln!("{name}: FAIL run: {failure}");
    }
    for miss in &misses {
        eprintln!(
            "{name}: FAIL {}: expected {:.6} measured {:.6} ({:.2} times the bound)",
            miss.what, miss.expected, miss.measured, miss.ratio
        );
    }
    if comparisons.is_empty() {
        bail!("{name}: nothing was compared");
    }
    let worst = worst(comparisons).unwrap();
    eprintln!(
        "{name}: {} values compared, worst {} at {:.2} times the bound",
        comparisons.len(),
        worst.what,
        worst.ratio
    );
    if !misses.is_empty() || !failures.is_empty() {
        bail!("{name}: {} values over the bound and {} failed runs", misses.len(), failures.len());
    }
    eprintln!("{name}: PASS");
    Ok(())
}

fn write_report(build: &Path, name: &str, title: &str, comparisons: &[Comparison], failures: &[String]) -> Result<()> {
    let mut text = format!("# {title}\n\n{}\n\n| value | expected | measured | error / bound |\n|---|---|---|---|\n", run::GENERATED);
    for item in comparisons {
        writeln!(text, "| {} | {:.6} | {:.6} | {:.3} |", item.what, item.expected, item.measured, item.ratio)?;
    }
    for failure in failures {
        writeln!(text, "\nFailed run: {failure}")?;
    }
    let folder = build.join("report");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join(format!("{name}.md")), text)?;
    Ok(())
}

/// Names of the cells in a written Liberty file
pub fn cells_in(path: &Path) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let mut names = Vec::new();
    for line in text.lines() {
        let line = line.trim_start();
        if let Some(rest) = line.strip_prefix("cell (\"") {
            let name = rest.split('"').next().unwrap_or_default();
            names.push(name.to_string());
        }
    }
    Ok(names)
}

fn written(build: &Path, corner: &str) -> Result<(Header, Vec<Cell>)> {
    let path = build.join("liberty").join(format!("guts__{corner}.lib"));
    let names = cells_in(&path)?;
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    liberty::read::read_file(&path, &names)
}

/// Level of the enable pin that turns a tri-state output off, read from the
/// written three_state function
pub fn off_state(cell: &Cell, output: &str) -> Result<(String, bool)> {
    let pin = cell.pin(output).with_context(|| format!("{} has no pin {output}", cell.name))?;
    let text = pin.three_state.as_deref().with_context(|| format!("{} pin {output} is not tri-state", cell.name))?;
    let expression = Expr::parse(text)?;
    let variables = expression.variables();
    ensure!(variables.len() == 1, "{} pin {output}: three_state {text} must name one pin", cell.name);
    let enable = variables.into_iter().next().unwrap();
    for level in [false, true] {
        if expression.eval(&|name: &str| (name == enable).then_some(level))? {
            return Ok((enable, level));
        }
    }
    bail!("{} pin {output}: three_state {text} never turns the driver off", cell.name)
}

/// Points of a table that the table check simulates: the middle grid point,
/// the centres of the middle and the last cell, and the sharpest bend
pub fn table_points(table: &Table) -> Result<Vec<(String, f64, f64)>> {
    table::check_table(table)?;
    let (rows, columns) = (table.index_1.len(), table.index_2.len());
    ensure!(rows >= 2 && columns >= 2, "a table under 2 x 2 has no cell to check");
    let mut points = vec![
        ("grid point".to_string(), table.index_1[rows / 2], table.index_2[columns / 2]),
    ];
    let (slew, load) = table::cell_centre(table, (rows - 1) / 2, (columns - 1) / 2);
    points.push(("middle cell centre".to_string(), slew, load));
    let (slew, load) = table::cell_centre(table, rows - 2, columns - 2);
    points.push(("last cell centre".to_string(), slew, load));
    if let Some((i, j)) = table::sharpest_bend(table) {
        points.push(("sharpest bend".to_string(), table.index_1[i], table.index_2[j]));
    }
    Ok(points)
}

fn use_tolerance(config: &Config) -> Tolerance {
    Tolerance { relative: config.fit.use_relative, absolute: config.fit.use_absolute_ns }
}

/// `guts check tables`: direct runs against the written tables of every
/// tri-state output, with the index less the written Z capacitance placed
/// outside the cell
pub fn tables(config: Config, jobs: usize, build: &Path) -> Result<()> {
    let tolerance = use_tolerance(&config);
    let context = Context::load(config, build, jobs)?;
    let mut comparisons = Vec::new();
    let mut failures = Vec::new();
    let mut tally = Tally::default();
    for corner in &context.config.corner {
        let (header, cells) = written(build, &corner.name)?;
        for cell in &cells {
            let Ok(plan) = context.plan(&cell.name) else {
                bail!("{} in the written Liberty is not in the configuration", cell.name)
            };
            for pin in cell.pins.iter().filter(|pin| pin.three_state.is_some()) {
                let z = pin.capacitance.with_context(|| format!("{} pin {} has no capacitance", cell.name, pin.name))?;
                for group in &pin.timing {
                    let arc = plan
                        .arcs
                        .iter()
                        .find(|arc| {
                            arc.key.related == group.related_pin
                                && arc.key.output == pin.name
                                && arc.key.timing_type == group.timing_type
                                && arc.key.sense == group.timing_sense
                        })
                        .with_context(|| format!("{} has a timing group that the shipped cell lacks", cell.name))?;

                    // points of all four tables, each compared on every table
                    let mut points = Vec::new();
                    for (edge, quantity) in TARGETS {
                        let name = quantity.table(edge);
                        let table = group.tables.get(name).with_context(|| format!("{} {} has no {name}", cell.name, arc.key.name()))?;
                        for (what, slew, index) in table_points(table)? {
                            points.push((format!("{name} {what}"), slew, index));
                        }
                    }
                    let mut conditions = Vec::new();
                    for (what, slew, index) in &points {
                        let external = run::external_load(*index, z)
                            .with_context(|| format!("{} {} {what}", cell.name, arc.key.name()))?;
                        conditions.push(Condition { supply: header.nom_voltage, temperature: header.nom_temperature, slew: *slew, load: external });
                    }
                    let label = format!("check tables {} {}", cell.name, arc.key.name());
                    let measured = context.measure_arc(&cell.name, arc, Netlist::Kit, &conditions, &label, &mut tally)?;
                    for ((what, slew, index), values) in points.iter().zip(measured) {
                        let values = match values {
                            Ok(values) => values,
                            Err(error) => {
                                failures.push(format!("{} {} {what}: {error}", cell.name, arc.key.name()));
                                continue;
                            }
                        };
                        for (edge, quantity) in TARGETS {
                            let name = quantity.table(edge);
                            let value = table::interpolate(&group.tables[name], *slew, *index)? * header.time_unit_ns;
                            comparisons.push(Comparison::new(
                                format!("{} {} {name} at {what} of a table (slew {slew:.5}, load {index:.6})", cell.name, arc.key.name()),
                                value,
                                values[&(edge, quantity)],
                                tolerance,
                            ));
                        }
                    }
                }
            }
        }
    }
    write_report(build, "check_tables", "Tri-state output tables against direct runs", &comparisons, &failures)?;
    verdict("guts check tables", &comparisons, &failures)
}

/// `guts check unseen`: every shipped model against direct runs at the
/// acceptance points, which no basis study, choice or write rule reads
pub fn unseen(config: Config, jobs: usize, build: &Path) -> Result<()> {
    let tolerance = use_tolerance(&config);
    let context = Context::load(config, build, jobs)?;
    let mut comparisons = Vec::new();
    let mut failures = Vec::new();
    let mut tally = Tally::default();
    let mut shipped = 0;
    for cell in &context.config.cells {
        let plan = context.plan(cell)?;
        let folder = run::model_folder(build, cell)?;
        let summary = run::read_summary(&folder.join(cell).join("cell.json"))?;
        for arc in &plan.arcs {
            let admitted = summary.arcs.iter().any(|known| known.arc == arc.key.name() && known.admitted);
            if !admitted {
                continue;
            }
            shipped += 1;
            let seed = run::arc_seed(cell, &arc.key);
            let points = plan::unseen(&context.config, arc, Set::Acceptance, seed)?;
            let mut known = plan::sample(&context.config, arc, seed)?;
            known.extend(plan::unseen(&context.config, arc, Set::Selection, seed)?);
            plan::check_apart(&known, &points)?;
            let conditions: Vec<Condition> = points.iter().map(|(_, condition)| condition.clone()).collect();
            let label = format!("check unseen {cell} {}", arc.key.name());
            let measured = context.measure_arc(cell, arc, Netlist::Kit, &conditions, &label, &mut tally)?;
            let mut models = BTreeMap::new();
            for (edge, quantity) in TARGETS {
                models.insert((edge, quantity), Model::read(&run::model_path(&folder, cell, &arc.key, edge, quantity))?);
            }
            for (condition, values) in conditions.iter().zip(measured) {
                let at = format!(
                    "{:.3} V {:.1} C slew {:.4} load {:.5}",
                    condition.supply, condition.temperature, condition.slew, condition.load
                );
                let values = match values {
                    Ok(values) => values,
                    Err(error) => {
                        failures.push(format!("{cell} {} at {at}: {error}", arc.key.name()));
                        continue;
                    }
                };
                for (edge, quantity) in TARGETS {
                    let point = crate::fit::Point {
                        vdd: condition.supply,
                        temp: condition.temperature,
                        slew: condition.slew * context.header.time_unit_ns,
                        load: condition.load * context.header.cap_unit_pf,
                    };
                    let predicted = models[&(edge, quantity)].predict(&point)?;
                    comparisons.push(Comparison::new(
                        format!("{cell} {} at {at}", arc.key.target_name(edge, quantity)),
                        predicted,
                        values[&(edge, quantity)],
                        tolerance,
                    ));
                }
            }
        }
    }
    ensure!(shipped > 0, "guts check unseen: no shipped model to check");
    write_report(build, "check_unseen", "Shipped models against direct runs at the acceptance points", &comparisons, &failures)?;
    verdict("guts check unseen", &comparisons, &failures)
}

/// AC capacitance of a pin with the driver off, averaged over biases across
/// the swing, the largest data state kept, in library units
pub fn ac_capacitance(
    context: &Context,
    cell: &str,
    output: &str,
    states: &[SideState],
    supply: f64,
    temperature: f64,
    tally: &mut Tally,
) -> Result<f64> {
    let plan = context.plan(cell)?;
    let subcircuit = context.netlist(cell, Netlist::Kit)?;
    let mut inputs = plan.inputs.clone();
    inputs.push(output.to_string());
    let wiring = Wiring { inputs, driven: Some(output.to_string()), driven_as: "ac", output: None };
    let deck = deck::render(BenchKind::AcCapacitance, &context.kit.model_library(), &subcircuit, &wiring, &[cell, output], supply)?;
    let count = context.config.capacitance.ac_biases;
    let mut runs = Vec::new();
    for state in states {
        for k in 0..count {
            let bias = supply * k as f64 / (count - 1) as f64;
            runs.push(vec![deck::ac_attempt(output, supply, temperature, bias, state)?]);
        }
    }
    let bench = Bench { name: format!("{cell}.{output}.ac"), deck, runs };
    let answers = context.simulate(std::slice::from_ref(&bench), &format!("check z-capacitance {cell}"), tally)?.remove(0);
    let mut largest: Option<f64> = None;
    for chunk in answers.chunks(count) {
        let mut total = 0.0;
        for answer in chunk {
            let values = answer.as_ref().map_err(|error| anyhow::anyhow!("{cell} {output} AC run failed: {error}"))?;
            total += values.first().context("an AC run gave no value")?;
        }
        let mean = total / count as f64 / context.header.cap_unit_pf;
        largest = Some(largest.map_or(mean, |known: f64| known.max(mean)));
    }
    largest.context("no AC state was simulated")
}

/// `guts check z-capacitance`: the written Z capacitance against the AC
/// capacitance at 1 MHz with the driver off
pub fn z_capacitance(config: Config, jobs: usize, build: &Path) -> Result<()> {
    let tolerance = Tolerance { relative: 0.10, absolute: 0.0 };
    let context = Context::load(config, build, jobs)?;
    let mut comparisons = Vec::new();
    let mut tally = Tally::default();
    for corner in &context.config.corner {
        let (header, cells) = written(build, &corner.name)?;
        for cell in &cells {
            for pin in cell.pins.iter().filter(|pin| pin.three_state.is_some()) {
                let written = pin.capacitance.with_context(|| format!("{} pin {} has no capacitance", cell.name, pin.name))?;
                let (enable, off) = off_state(cell, &pin.name)?;
                let data: Vec<String> = cell
                    .pins
                    .iter()
                    .filter(|other| other.direction == Direction::Input && other.name != enable)
                    .map(|other| other.name.clone())
                    .collect();
                let states: Vec<SideState> = (0..1usize << data.len())
                    .map(|bits| {
                        let mut state: SideState = data.iter().enumerate().map(|(k, name)| (name.clone(), bits >> k & 1 == 1)).collect();
                        state.push((enable.clone(), off));
                        state
                    })
                    .collect();
                let measured =
                    ac_capacitance(&context, &cell.name, &pin.name, &states, header.nom_voltage, header.nom_temperature, &mut tally)?;
                comparisons.push(Comparison::new(
                    format!("{} {} at {} (driver off: {enable} = {})", cell.name, pin.name, corner.name, u8::from(off)),
                    written,
                    measured,
                    tolerance,
                ));
            }
        }
    }
    write_report(build, "check_z_capacitance", "Written Z capacitance against the AC capacitance at 1 MHz", &comparisons, &[])?;
    verdict("guts check z-capacitance", &comparisons, &[])
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tight() -> Tolerance {
        Tolerance { relative: 0.05, absolute: 0.002 }
    }

    #[test]
    fn bound_just_past_each_limit() {
        println!("5 % or 2 ps, each just past");
        assert!(Comparison::new("large".into(), 1.0501, 1.0, tight()).passes() == false);
        assert!(Comparison::new("large".into(), 1.0499, 1.0, tight()).passes());
        assert!(!Comparison::new("small".into(), 0.0121, 0.010, tight()).passes());
        assert!(Comparison::new("small".into(), 0.0119, 0.010, tight()).passes());
        assert!(!Comparison::new("nan".into(), f64::NAN, 0.010, tight()).passes());
    }

    #[test]
    fn worst_in_both_orders() {
        println!("worst comparison in both orders");
        let low = Comparison::new("low".into(), 1.01, 1.0, tight());
        let high = Comparison::new("high".into(), 1.04, 1.0, tight());
        assert_eq!(worst(&[low.clone(), high.clone()]).unwrap().what, "high");
        assert_eq!(worst(&[high, low]).unwrap().what, "high");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn verdict_fails_on_a_miss_a_failed_run_or_nothing() {
        println!("verdicts");
        let pass = Comparison::new("pass".into(), 1.0, 1.0, tight());
        let miss = Comparison::new("miss".into(), 2.0, 1.0, tight());
        assert!(verdict("test", &[pass.clone()], &[]).is_ok());
        assert!(verdict("test", &[pass.clone(), miss], &[]).is_err());
        assert!(verdict("test", &[pass], &["run failed".into()]).is_err());
        assert!(verdict("test", &[], &[]).is_err());
    }

    fn cell_with(three_state: &str) -> Cell {
        Cell {
            name: "c".into(),
            area: 1.0,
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

    #[test]
    fn table_points_include_the_last_cell_and_the_bend() {
        println!("table points");
        let table = Table {
            template: "t".into(),
            index_1: vec![0.01, 0.1, 1.0],
            index_2: vec![0.001, 0.01, 0.1],
            values: vec![vec![1.0, 2.0, 3.0], vec![1.5, 2.5, 9.0], vec![2.0, 4.0, 10.0]],
        };
        let points = table_points(&table).unwrap();
        let names: Vec<&str> = points.iter().map(|point| point.0.as_str()).collect();
        assert_eq!(names, ["grid point", "middle cell centre", "last cell centre", "sharpest bend"]);
        let last = &points[2];
        assert!((last.1 - (0.1f64 * 1.0).sqrt()).abs() < 1e-12 && (last.2 - (0.01f64 * 0.1).sqrt()).abs() < 1e-12);
        let garbled = Table { values: vec![vec![1.0]], ..table };
        assert!(table_points(&garbled).is_err());
    }
}
