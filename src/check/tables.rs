// Tri-state output tables against direct runs

use super::compare::{verdict, write_report, Comparison};
use super::{use_bound, written};
use crate::config::Config;
use crate::function::Expr;
use crate::kit::{self, Kit};
use crate::liberty::tables::{cell_centre, check_table, interpolate, sharpest_bend};
use crate::liberty::{Cell, Direction, Header, Pin, Table, TimingGroup, TimingSense, TimingType};
use crate::plan::load::external_load;
use crate::plan::Shipped;
use crate::simulate::deck::Attempt;
use crate::simulate::{Bench, Simulator};
use crate::target::{Edge, Quantity, TARGETS};
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Points of a table that the check simulates: the middle grid point, the
/// centres of the middle and the last cell, and the sharpest bend
pub fn table_points(table: &Table) -> Result<Vec<(String, f64, f64)>> {
    // refuse a table without cells
    check_table(table)?;
    let (rows, columns) = (table.index_1.len(), table.index_2.len());
    ensure!(rows >= 2 && columns >= 2, "a table under 2 x 2 has no cell to check");

    // take a grid point and centres
    let mut points = vec![("grid point".to_string(), table.index_1[rows / 2], table.index_2[columns / 2])];
    let (slew, load) = cell_centre(table, (rows - 1) / 2, (columns - 1) / 2);
    points.push(("middle cell centre".to_string(), slew, load));
    let (slew, load) = cell_centre(table, rows - 2, columns - 2);
    points.push(("last cell centre".to_string(), slew, load));

    // add the sharpest bend
    if let Some((i, j)) = sharpest_bend(table) {
        points.push(("sharpest bend".to_string(), table.index_1[i], table.index_2[j]));
    }
    Ok(points)
}

/// Template of the check's own testbench
const TEMPLATE: &str = include_str!("../../decks/check_table.sp");

/// Largest time step of a check run, in s
const MAX_STEP: f64 = 1e-12;

/// Start of the input edge, in s, after the operating point at time zero
const EDGE_START: f64 = 0.2e-9;

/// Window after the input edge, in s: a fixed part and a multiple of the
/// table's delay plus transition at the point. A run whose output has not
/// crossed every threshold by then fails the check.
const WINDOW_FIXED: f64 = 1e-9;
const WINDOW_FACTOR: f64 = 5.0;

/// Node of a pin in the check's testbench
fn node(pin: &str) -> String {
    pin.to_lowercase()
}

/// Source of an input pin in the check's testbench
fn source(pin: &str) -> String {
    format!("v_{}", pin.to_lowercase())
}

/// Input edge from the written header's driver waveform: times in s from
/// the start of the edge and voltages as shares of the swing, interpolated
/// between the waveform's slews
pub fn input_edge(header: &Header, slew: f64) -> Result<Vec<(f64, f64)>> {
    let waveform = header.driver_waveform.as_ref().context("the written header has no normalized_driver_waveform")?;
    let (slews, times) = (&waveform.slews, &waveform.times);
    ensure!(slews.len() >= 2 && times.len() == slews.len(), "the driver waveform needs two slews or more");
    let (first, last) = (slews[0], slews[slews.len() - 1]);
    ensure!(
        slew >= first * (1.0 - 1e-9) && slew <= last * (1.0 + 1e-9),
        "slew {slew} lies outside the driver waveform's {first} to {last}"
    );

    // interpolate the times between the two nearest slews
    let upper = slews.iter().position(|&value| value >= slew).unwrap_or(slews.len() - 1).max(1);
    let (low, high) = (slews[upper - 1], slews[upper]);
    let weight = ((slew - low) / (high - low)).clamp(0.0, 1.0);
    let mut edge = Vec::new();
    for (k, &voltage) in waveform.voltages.iter().enumerate() {
        let time = times[upper - 1][k] + weight * (times[upper][k] - times[upper - 1][k]);
        edge.push((time * header.time_unit_ns * 1e-9, voltage));
    }
    let start = edge[0].0;
    Ok(edge.into_iter().map(|(time, voltage)| (time - start, voltage)).collect())
}

/// States of the other inputs that sensitise a timing group of a written
/// cell with its driver on: the output follows the related pin in the
/// group's sense, and its `when` holds
pub fn sensitising(cell: &Cell, output: &Pin, group: &TimingGroup) -> Result<Vec<Vec<(String, bool)>>> {
    let function = Expr::parse(
        output.function.as_deref().with_context(|| format!("{} pin {} has no function", cell.name, output.name))?,
    )?;
    let three_state = output.three_state.as_deref().map(Expr::parse).transpose()?;
    let when = group.when.as_deref().map(Expr::parse).transpose()?;
    let positive = match group.timing_sense {
        TimingSense::PositiveUnate => true,
        TimingSense::NegativeUnate => false,
        TimingSense::NonUnate => {
            bail!("{} {}: a non_unate group has no single edge to check", cell.name, group.related_pin)
        }
    };
    let others: Vec<String> = cell
        .pins
        .iter()
        .filter(|pin| pin.direction == Direction::Input && pin.name != group.related_pin)
        .map(|pin| pin.name.clone())
        .collect();

    // try every level of the other inputs
    let mut states = Vec::new();
    for bits in 0..1usize << others.len() {
        let state: Vec<(String, bool)> =
            others.iter().enumerate().map(|(k, pin)| (pin.clone(), bits >> k & 1 == 1)).collect();
        let value = |expression: &Expr, related: bool| {
            expression.eval(&|name: &str| {
                if name == group.related_pin {
                    Some(related)
                } else {
                    state.iter().find(|(pin, _)| pin == name).map(|(_, level)| *level)
                }
            })
        };
        if let Some(three_state) = &three_state {
            if value(three_state, false)? || value(three_state, true)? {
                continue;
            }
        }
        if let Some(when) = &when {
            if !value(when, false)? {
                continue;
            }
        }
        let (low, high) = (value(&function, false)?, value(&function, true)?);
        if low != high && high == positive {
            states.push(state);
        }
    }
    ensure!(
        !states.is_empty(),
        "{} {}: no state of the other inputs sensitises the group",
        cell.name,
        group.related_pin
    );
    Ok(states)
}

/// The check's testbench of one timing group
pub fn deck(kit: &Kit, process: &str, cell: &Cell, output: &Pin, group: &TimingGroup, supply: f64) -> Result<String> {
    // take the port order from the kit's own subcircuit
    let subcircuit = kit::subcircuit(&kit.spice(), &cell.name)?;
    let mut connections = Vec::new();
    for port in &subcircuit.ports {
        kit::check_name(port)?;
        connections.push(match port.to_uppercase().as_str() {
            "VPWR" | "VPB" => "vpwr".to_string(),
            "VGND" | "VNB" => "0".to_string(),
            _ => node(port),
        });
    }

    // drive the related pin by a ramp and the others by levels
    let mut sources = Vec::new();
    for pin in cell.pins.iter().filter(|pin| pin.direction == Direction::Input) {
        kit::check_name(&pin.name)?;
        ensure!(subcircuit.ports.contains(&pin.name), "{} has no port {}", cell.name, pin.name);
        if pin.name == group.related_pin {
            sources.push(format!("{} {} 0 pwl(0 0 1e-9 0)", source(&pin.name), node(&pin.name)));
        } else {
            sources.push(format!("{} {} 0 0", source(&pin.name), node(&pin.name)));
        }
    }
    for name in [cell.name.as_str(), group.related_pin.as_str(), output.name.as_str(), process] {
        kit::check_name(name)?;
    }
    let library = kit.model_library();
    let spice = kit.spice();
    let fields = [
        ("{{cell}}", cell.name.clone()),
        ("{{related}}", group.related_pin.clone()),
        ("{{output}}", node(&output.name)),
        ("{{model_library}}", library.to_str().context("model library path is not UTF-8")?.to_string()),
        ("{{process}}", process.to_string()),
        ("{{kit_spice}}", spice.to_str().context("kit SPICE path is not UTF-8")?.to_string()),
        ("{{supply}}", format!("{supply:e}")),
        ("{{sources}}", sources.join("\n")),
        ("{{connections}}", connections.join(" ")),
    ];
    let mut text = TEMPLATE.to_string();
    for (field, value) in fields {
        ensure!(
            !value.contains(char::is_whitespace) || field == "{{sources}}" || field == "{{connections}}",
            "{field} {value:?} holds a space"
        );
        text = text.replace(field, &value);
    }
    ensure!(!text.contains("{{"), "the check's template has a field that is not filled");
    Ok(text)
}

/// Thresholds of the written header as shares of the supply
struct Levels {
    input: (f64, f64),
    output: (f64, f64),
    rise: (f64, f64),
    fall: (f64, f64),
}

impl Levels {
    fn of(header: &Header) -> Levels {
        let percent = header.thresholds;
        Levels {
            input: (percent.input_rise / 100.0, percent.input_fall / 100.0),
            output: (percent.output_rise / 100.0, percent.output_fall / 100.0),
            rise: (percent.slew_lower_rise / 100.0, percent.slew_upper_rise / 100.0),
            fall: (percent.slew_lower_fall / 100.0, percent.slew_upper_fall / 100.0),
        }
    }
}

/// One run of the check: a single edge of the related pin from the
/// operating point, with the delay and the transition measured by ngspice.
/// Its two values are in s, the transition not yet derated.
#[allow(clippy::too_many_arguments)]
fn edge_run(
    header: &Header,
    related: &str,
    output: &str,
    state: &[(String, bool)],
    edge: &[(f64, f64)],
    input_rises: bool,
    output_rises: bool,
    load: f64,
    window: f64,
) -> Result<Attempt> {
    let supply = header.nom_voltage;
    let levels = Levels::of(header);

    // set the supply, the other inputs and the load
    let mut commands = vec![format!("alter vsupply dc = {supply:e}")];
    for (pin, level) in state {
        commands.push(format!("alter {} dc = {:e}", source(pin), if *level { supply } else { 0.0 }));
    }
    commands.push(format!("alter cload = {:e}", load * 1e-12));
    commands.push(format!("option temp = {:e}", header.nom_temperature));

    // ramp the related pin once
    let (from, to) = if input_rises { (0.0, supply) } else { (supply, 0.0) };
    let mut points = vec![(0.0, from), (EDGE_START, from)];
    for &(time, share) in &edge[1..] {
        points.push((EDGE_START + time, from + (to - from) * share));
    }
    let values: Vec<String> = points.iter().map(|(time, value)| format!("{time:e} {value:e}")).collect();
    commands.push(format!("alter @{}[pwl] = [ {} ]", source(related), values.join(" ")));

    // measure the delay and the transition
    let stop = EDGE_START + edge.last().unwrap().0 + window;
    let (input_node, output_node) = (node(related), node(output));
    let input_level = if input_rises { levels.input.0 } else { levels.input.1 } * supply;
    let output_level = if output_rises { levels.output.0 } else { levels.output.1 } * supply;
    let (input_way, output_way) =
        (if input_rises { "rise" } else { "fall" }, if output_rises { "rise" } else { "fall" });
    let (first, last) = if output_rises { (levels.rise.0, levels.rise.1) } else { (levels.fall.1, levels.fall.0) };
    let statements = vec![
        format!(
            "meas tran check_delay trig v({input_node}) val={input_level:e} {input_way}=1 targ v({output_node}) val={output_level:e} {output_way}=1"
        ),
        format!(
            "meas tran check_slew trig v({output_node}) val={:e} {output_way}=1 targ v({output_node}) val={:e} {output_way}=1",
            first * supply,
            last * supply
        ),
    ];
    Ok(Attempt { commands, analysis: format!("tran {MAX_STEP:e} {stop:e} 0 {MAX_STEP:e}"), measure: None, statements })
}

/// A timing group to check, with its points in library units
pub struct Group {
    cell: String,
    name: String,
    tables: BTreeMap<String, Table>,
    points: Vec<(String, f64, f64)>,
    states: usize,
    time_unit: f64,
    derate: f64,
}

/// The check's testbenches of every tri-state timing group of the written
/// libraries, one run for each point, state and output edge
pub fn benches(config: &Config, kit: &Kit, build: &Path) -> Result<(Vec<Bench>, Vec<Group>)> {
    let mut benches = Vec::new();
    let mut groups = Vec::new();
    for corner in &config.corner {
        let (header, cells) = written(build, &corner.name)?;
        for cell in &cells {
            for pin in cell.pins.iter().filter(|pin| pin.three_state.is_some()) {
                let z =
                    pin.capacitance.with_context(|| format!("{} pin {} has no capacitance", cell.name, pin.name))?;
                for group in &pin.timing {
                    let name = format!(
                        "{}_{}_{}_{}",
                        group.related_pin,
                        pin.name,
                        group.timing_type.liberty_name(),
                        group.timing_sense.liberty_name()
                    );
                    ensure!(
                        group.timing_type == TimingType::Combinational,
                        "{} {name}: the check does not simulate {} tables yet",
                        cell.name,
                        group.timing_type.liberty_name()
                    );
                    let states = sensitising(cell, pin, group)?;
                    let positive = group.timing_sense == TimingSense::PositiveUnate;

                    // gather the points of all four tables, every point compared on every table
                    let mut points = Vec::new();
                    for (edge, quantity) in TARGETS {
                        let table_name = quantity.table(edge);
                        let table = group
                            .tables
                            .get(table_name)
                            .with_context(|| format!("{} {name} has no {table_name}", cell.name))?;
                        for (what, slew, index) in table_points(table)? {
                            points.push((format!("{table_name} {what}"), slew, index));
                        }
                    }

                    // one rising and one falling output a point and state
                    let mut runs = Vec::new();
                    for (what, slew, index) in &points {
                        let load = external_load(index * header.cap_unit_pf, z * header.cap_unit_pf)
                            .with_context(|| format!("{} {name} {what}", cell.name))?;
                        let edge = input_edge(&header, *slew)?;
                        let mut expected: f64 = 0.0;
                        for table in group.tables.values() {
                            expected = expected.max(interpolate(table, *slew, *index)?.abs());
                        }
                        let window = WINDOW_FIXED + WINDOW_FACTOR * 2.0 * expected * header.time_unit_ns * 1e-9;
                        for state in &states {
                            for output_rises in [true, false] {
                                let input_rises = output_rises == positive;
                                let attempt = edge_run(
                                    &header,
                                    &group.related_pin,
                                    &pin.name,
                                    state,
                                    &edge,
                                    input_rises,
                                    output_rises,
                                    load,
                                    window,
                                )?;
                                runs.push(vec![attempt]);
                            }
                        }
                    }
                    let text = deck(kit, &corner.process, cell, pin, group, header.nom_voltage)?;
                    benches.push(Bench { name: format!("{}.{name}.check", cell.name), deck: text, runs });
                    groups.push(Group {
                        cell: cell.name.clone(),
                        name,
                        tables: group.tables.clone(),
                        points,
                        states: states.len(),
                        time_unit: header.time_unit_ns,
                        derate: header.slew_derate,
                    });
                }
            }
        }
    }
    Ok((benches, groups))
}

/// `guts check tables`. The written tables of every tri-state output are compared with runs of
/// the check's own testbench, with the index less the written Z capacitance placed outside the
/// cell.
pub fn run(config: Config, jobs: usize, build: &Path) -> Result<()> {
    // plan the check's own runs
    let bound = use_bound(&config)?;
    let shipped = Shipped::read(&config)?;
    let (benches, groups) = benches(&config, &shipped.kit, build)?;
    ensure!(!benches.is_empty(), "guts check tables: the written libraries hold no tri-state table");

    // simulate and compare
    let simulator = Simulator::open(&shipped.kit, &shipped.header, &shipped.process, build, jobs)?;
    let answers = simulator.simulate(&benches, "check tables")?;
    let mut comparisons = Vec::new();
    let mut failures = Vec::new();
    for (group, answers) in groups.iter().zip(answers) {
        let per_point = 2 * group.states;
        ensure!(
            answers.len() == per_point * group.points.len(),
            "{} {}: the runs do not fill its points",
            group.cell,
            group.name
        );
        for ((what, slew, index), runs) in group.points.iter().zip(answers.chunks(per_point)) {
            // keep the slowest state of each output edge
            let mut measured: BTreeMap<(Edge, Quantity), f64> = BTreeMap::new();
            let mut failed = None;
            for (run, answer) in runs.iter().enumerate() {
                let edge = if run % 2 == 0 { Edge::Rise } else { Edge::Fall };
                match answer {
                    Ok(values) if values.len() == 2 => {
                        let delay = values[0] * 1e9;
                        let slew = values[1] * 1e9 / group.derate;
                        for (quantity, value) in [(Quantity::Delay, delay), (Quantity::Slew, slew)] {
                            let entry = measured.entry((edge, quantity)).or_insert(value);
                            *entry = entry.max(value);
                        }
                    }
                    Ok(values) => failed = Some(format!("{} values where 2 were measured", values.len())),
                    Err(error) => failed = Some(error.clone()),
                }
            }
            if let Some(error) = failed {
                failures.push(format!("{} {} {what}: {error}", group.cell, group.name));
                continue;
            }

            // compare each table
            for (edge, quantity) in TARGETS {
                let name = quantity.table(edge);
                let value = interpolate(&group.tables[name], *slew, *index)? * group.time_unit;
                comparisons.push(Comparison::new(
                    format!(
                        "{} {} {name} at {what} of a table (slew {slew:.5}, load {index:.6})",
                        group.cell, group.name
                    ),
                    value,
                    measured[&(edge, quantity)],
                    bound,
                ));
            }
        }
    }

    // write the report and verdict
    write_report(build, "check_tables", "Tri-state output tables against direct runs", &comparisons, &failures)?;
    verdict("guts check tables", &comparisons, &failures)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn table_points_include_the_last_cell_and_the_bend() {
        println!("table points");
        let table = Table {
            template: "t".into(),
            index_1: vec![0.01, 0.1, 1.0],
            index_2: vec![0.001, 0.01, 0.1],
            values: vec![vec![1.0, 2.0, 3.0], vec![1.5, 2.5, 9.0], vec![2.0, 4.0, 10.0]],
        };

        // check the point names
        let points = table_points(&table).unwrap();
        let names: Vec<&str> = points.iter().map(|point| point.0.as_str()).collect();
        assert_eq!(names, ["grid point", "middle cell centre", "last cell centre", "sharpest bend"]);

        // check the last cell centre
        let last = &points[2];
        assert!((last.1 - (0.1f64 * 1.0).sqrt()).abs() < 1e-12 && (last.2 - (0.01f64 * 0.1).sqrt()).abs() < 1e-12);

        // refuse a table without cells
        let garbled = Table { values: vec![vec![1.0]], ..table };
        assert!(table_points(&garbled).is_err());
    }
}
