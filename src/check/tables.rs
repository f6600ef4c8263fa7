// Tri-state output tables against direct runs

use super::compare::{verdict, write_report, Comparison};
use super::{off_state, use_bound, written};
use crate::config::Config;
use crate::criterion::{Criteria, Criterion};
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

/// Kind of a checked timing group. Each kind has its own testbench template.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Combinational,
    Enable,
    Disable,
}

/// Tables of a disable group that the runs are compared with. Its
/// transitions are not simulated, because they must be scalar zero.
const DISABLE_TABLES: [(Edge, Quantity); 2] = [(Edge::Rise, Quantity::Delay), (Edge::Fall, Quantity::Delay)];

impl Kind {
    pub fn of(timing_type: TimingType) -> Kind {
        match timing_type {
            TimingType::Combinational => Kind::Combinational,
            TimingType::ThreeStateEnable => Kind::Enable,
            TimingType::ThreeStateDisable => Kind::Disable,
        }
    }

    fn template(self) -> &'static str {
        match self {
            Kind::Combinational => include_str!("../../decks/check_table.sp"),
            Kind::Enable => include_str!("../../decks/check_enable.sp"),
            Kind::Disable => include_str!("../../decks/check_disable.sp"),
        }
    }

    /// Tables that the runs are compared with
    pub fn compared(self) -> &'static [(Edge, Quantity)] {
        match self {
            Kind::Disable => &DISABLE_TABLES,
            _ => &TARGETS,
        }
    }
}

/// Largest time step of a check run, in s
const MAX_STEP: f64 = 1e-12;

/// Start of the input edge, in s, after the operating point at time zero
const EDGE_START: f64 = 0.2e-9;

/// Opening of the switch that holds an enable run's output at its first
/// rail, in s. It is open well before the input edge starts.
const RELEASE_START: f64 = 0.05e-9;
const RELEASE_END: f64 = 0.1e-9;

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
    ensure!(
        !waveform.voltages.is_empty() && times.iter().all(|row| row.len() == waveform.voltages.len()),
        "the driver waveform's rows do not match its voltages"
    );
    ensure!(slews.windows(2).all(|pair| pair[0] < pair[1]), "the driver waveform's slews must increase");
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

/// Every combination of levels of the inputs other than the related pin
fn other_levels(cell: &Cell, related: &str) -> Vec<Vec<(String, bool)>> {
    let others: Vec<String> = cell
        .pins
        .iter()
        .filter(|pin| pin.direction == Direction::Input && pin.name != related)
        .map(|pin| pin.name.clone())
        .collect();
    (0..1usize << others.len())
        .map(|bits| others.iter().enumerate().map(|(k, pin)| (pin.clone(), bits >> k & 1 == 1)).collect())
        .collect()
}

/// Value of an expression with the related pin at one level and the others at a state
fn level_of(expression: &Expr, related: &str, level: bool, state: &[(String, bool)]) -> Result<bool> {
    expression.eval(&|name: &str| {
        if name == related {
            Some(level)
        } else {
            state.iter().find(|(pin, _)| pin == name).map(|(_, level)| *level)
        }
    })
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
    // try every level of the other inputs
    let mut states = Vec::new();
    for state in other_levels(cell, &group.related_pin) {
        let value = |expression: &Expr, related: bool| level_of(expression, &group.related_pin, related, &state);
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

/// Edges of the related pin and states of the other inputs for one output
/// edge of a timing group
#[derive(Debug, Clone, PartialEq)]
pub struct EdgePlan {
    pub edge: Edge,
    pub input_rises: bool,
    pub states: Vec<Vec<(String, bool)>>,
}

/// States of the other inputs of a tri-state output with its driver on, for
/// which the function is `level` and the group's `when` holds
pub fn driver_states(
    cell: &Cell,
    output: &Pin,
    group: &TimingGroup,
    on: bool,
    level: bool,
) -> Result<Vec<Vec<(String, bool)>>> {
    let function = Expr::parse(
        output.function.as_deref().with_context(|| format!("{} pin {} has no function", cell.name, output.name))?,
    )?;
    let three_state = Expr::parse(
        output.three_state.as_deref().with_context(|| format!("{} pin {} is not tri-state", cell.name, output.name))?,
    )?;
    let when = group.when.as_deref().map(Expr::parse).transpose()?;
    // try every level of the other inputs with the enable pin on
    let mut states = Vec::new();
    for state in other_levels(cell, &group.related_pin) {
        let value = |expression: &Expr| level_of(expression, &group.related_pin, on, &state);
        if value(&three_state)? {
            continue;
        }
        if let Some(when) = &when {
            if !value(when)? {
                continue;
            }
        }
        if value(&function)? == level {
            states.push(state);
        }
    }
    ensure!(
        !states.is_empty(),
        "{} {}: no state of the other inputs drives {} to {}",
        cell.name,
        group.related_pin,
        output.name,
        u8::from(level)
    );
    Ok(states)
}

/// Input edge and states of each output edge of a timing group. An enable
/// group's output starts at the rail opposite to its edge, and a disable
/// group's output leaves the rail that its edge names (cell_rise of a
/// disable group is 0 to Z, cell_fall 1 to Z). The enable pin's edge comes
/// from the three_state function, whatever the group's sense says.
pub fn edge_plans(cell: &Cell, output: &Pin, group: &TimingGroup) -> Result<Vec<EdgePlan>> {
    let kind = Kind::of(group.timing_type);

    // follow the sense of a combinational group
    if kind == Kind::Combinational {
        let states = sensitising(cell, output, group)?;
        let positive = group.timing_sense == TimingSense::PositiveUnate;
        return Ok([Edge::Rise, Edge::Fall]
            .into_iter()
            .map(|edge| EdgePlan { edge, input_rises: (edge == Edge::Rise) == positive, states: states.clone() })
            .collect());
    }

    // move the enable pin between its levels
    let (enable, off) = off_state(cell, &output.name)?;
    ensure!(
        group.related_pin == enable,
        "{} {} {}: the three_state function names {enable}, not the related pin",
        cell.name,
        group.related_pin,
        group.timing_type.liberty_name()
    );
    let input_rises = match kind {
        Kind::Enable => !off,
        _ => off,
    };

    // set the data to the level after an enable or before a disable
    let mut plans = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let level = (edge == Edge::Rise) == (kind == Kind::Enable);
        let states = driver_states(cell, output, group, !off, level)?;
        plans.push(EdgePlan { edge, input_rises, states });
    }
    Ok(plans)
}

/// An enable or disable group's sense must agree with the edge that its
/// three_state function gives, because OpenSTA picks the input edge by the
/// sense. The check still simulates the edge of the function, so that a
/// wrong group also misses on its values.
pub fn check_sense(cell: &Cell, output: &Pin, group: &TimingGroup) -> Result<()> {
    let kind = Kind::of(group.timing_type);
    if kind == Kind::Combinational {
        return Ok(());
    }
    let what = format!("{} {} {}", cell.name, group.related_pin, group.timing_type.liberty_name());
    let (_, off) = off_state(cell, &output.name)?;
    let input_rises = (kind == Kind::Enable) != off;
    let positive = match group.timing_sense {
        TimingSense::PositiveUnate => true,
        TimingSense::NegativeUnate => false,
        TimingSense::NonUnate => bail!("{what} is non_unate, which gives no single enable edge"),
    };
    ensure!(
        positive == input_rises,
        "{what} is {}, but the three_state function {} turns the driver {} on a {} edge",
        group.timing_sense.liberty_name(),
        output.three_state.as_deref().unwrap_or_default(),
        if kind == Kind::Enable { "on" } else { "off" },
        if input_rises { "rising" } else { "falling" }
    );
    Ok(())
}

/// Output edges that a group holds, by its delay tables. A group that leaves an edge out (its model
/// missed the write rule) leaves out every table of that edge.
pub fn written_edges(group: &TimingGroup) -> Vec<Edge> {
    [Edge::Rise, Edge::Fall]
        .into_iter()
        .filter(|edge| group.tables.contains_key(Quantity::Delay.table(*edge)))
        .collect()
}

/// Faults of a group's transitions. An edge that the group leaves out must have no transition
/// either. A disable group's transitions must be scalar zero as in the shipped groups, because a
/// disabled output has no slew.
pub fn check_transitions(cell: &str, group: &TimingGroup) -> Vec<String> {
    let what = format!("{cell} {} {}", group.related_pin, group.timing_type.liberty_name());
    let written = written_edges(group);
    let mut problems = Vec::new();
    if written.is_empty() {
        problems.push(format!("{what} has no cell_rise or cell_fall"));
    }
    for edge in [Edge::Rise, Edge::Fall] {
        let name = Quantity::Slew.table(edge);
        let table = group.tables.get(name);
        match (written.contains(&edge), table) {
            (false, Some(_)) => problems.push(format!("{what} has {name} without {}", Quantity::Delay.table(edge))),
            (false, None) => {}
            (true, None) => problems.push(format!("{what} has no {name}")),
            (true, Some(table)) if group.timing_type == TimingType::ThreeStateDisable => {
                let scalar = table.index_1.is_empty() && table.index_2.is_empty();
                if !(scalar && table.values.len() == 1 && table.values[0].len() == 1) {
                    problems.push(format!("{what} {name} is not scalar"));
                } else if table.values[0][0] != 0.0 {
                    problems.push(format!("{what} {name} is {}, not zero", table.values[0][0]));
                }
            }
            (true, Some(_)) => {}
        }
    }
    problems
}

/// The check's testbench of one timing group
#[allow(clippy::too_many_arguments)]
pub fn deck(
    kit: &Kit,
    process: &str,
    cell: &Cell,
    output: &Pin,
    group: &TimingGroup,
    supply: f64,
    criteria: &Criteria,
) -> Result<String> {
    let kind = Kind::of(group.timing_type);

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

    // fill the template
    let library = kit.model_library();
    let spice = kit.spice();
    let mut fields = vec![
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
    match kind {
        Kind::Combinational => {}
        Kind::Enable => {
            fields.push(("{{release_start}}", format!("{RELEASE_START:e}")));
            fields.push(("{{release_end}}", format!("{RELEASE_END:e}")));
        }
        Kind::Disable => {
            // scale the held current by each edge's share of the current
            for (field, high) in [("{{gain_rise}}", false), ("{{gain_fall}}", true)] {
                let [criterion] = criteria.of(high) else {
                    bail!("the check takes one disable criterion an edge, not {}", criteria.of(high).len());
                };
                let share = criterion.share();
                ensure!(share > 0.0 && share < 1.0, "the disable share {share} must lie between 0 and 1");
                let gain = match criterion {
                    Criterion::Current(share) => 1.0 / share,
                    Criterion::Charge { .. } | Criterion::StartCharge { .. } => 1.0,
                };
                fields.push((field, format!("{gain:e}")));
            }
        }
    }
    let mut text = kind.template().to_string();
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

/// One output edge of one point: the stimulus of a run
pub struct EdgeRun<'a> {
    pub kind: Kind,
    pub related: &'a str,
    pub output: &'a str,
    pub state: &'a [(String, bool)],
    pub edge: &'a [(f64, f64)],
    pub input_rises: bool,
    pub output_rises: bool,
    /// External load in pF, none where the output is held by a source
    pub load: Option<f64>,
    /// Criterion of a disable run's edge
    pub criterion: Option<Criterion>,
    /// s
    pub window: f64,
}

/// One run of the check: a single edge of the related pin from the
/// operating point, measured by ngspice. A combinational or enable run
/// gives the delay and the transition, in s and the transition not yet
/// derated. A disable run gives the held current, the time of the input
/// threshold and the time the current has fallen to the share of its edge.
pub fn edge_run(header: &Header, run: &EdgeRun) -> Result<Attempt> {
    let supply = header.nom_voltage;
    let levels = Levels::of(header);

    // set the supply, the other inputs and the load
    let mut commands = vec![format!("alter vsupply dc = {supply:e}")];
    for (pin, level) in run.state {
        commands.push(format!("alter {} dc = {:e}", source(pin), if *level { supply } else { 0.0 }));
    }
    if let Some(load) = run.load {
        commands.push(format!("alter cload = {:e}", load * 1e-12));
    }
    if run.kind == Kind::Enable {
        commands.push(format!("alter vstart dc = {:e}", if run.output_rises { 0.0 } else { supply }));
    }

    // Hold a disabled output at the output threshold of its table's edge, because OpenSTA times
    // 0 to Z as a rise (cell_rise) and 1 to Z as a fall (cell_fall).
    if run.kind == Kind::Disable {
        let share = if run.output_rises { levels.output.0 } else { levels.output.1 };
        commands.push(format!("alter vheld dc = {:e}", share * supply));
    }
    commands.push(format!("option temp = {:e}", header.nom_temperature));

    // ramp the related pin once
    let (from, to) = if run.input_rises { (0.0, supply) } else { (supply, 0.0) };
    let mut points = vec![(0.0, from), (EDGE_START, from)];
    for &(time, share) in &run.edge[1..] {
        points.push((EDGE_START + time, from + (to - from) * share));
    }
    let values: Vec<String> = points.iter().map(|(time, value)| format!("{time:e} {value:e}")).collect();
    commands.push(format!("alter @{}[pwl] = [ {} ]", source(run.related), values.join(" ")));

    // measure the delay and the transition, or the fall of the held current
    let mut stop = EDGE_START + run.edge.last().context("the input edge has no points")?.0 + run.window;
    let (input_node, output_node) = (node(run.related), node(run.output));
    let input_share = if run.input_rises { levels.input.0 } else { levels.input.1 };
    let input_level = input_share * supply;
    let input_way = if run.input_rises { "rise" } else { "fall" };
    let statements = if run.kind == Kind::Disable {
        let mut statements = vec![
            format!("meas tran check_held find i(vheld) at={EDGE_START:e}"),
            format!("meas tran check_input when v({input_node})={input_level:e} {input_way}=1"),
        ];
        match run.criterion.context("a disable run has no criterion")? {
            Criterion::Current(_) => statements.push(format!(
                "meas tran check_off when v({})=check_held cross=1",
                if run.output_rises { "scaled_rise" } else { "scaled_fall" }
            )),
            criterion @ (Criterion::Charge { .. } | Criterion::StartCharge { .. }) => {
                // Integrate the current above its value at the window's end from the input's 50 %
                // point, which the straight edge places where its share of the swing is reached,
                // or from the start of the edge.
                let swing = if run.input_rises { input_share } else { 1.0 - input_share };
                let origin = if criterion.from_input_start() {
                    EDGE_START
                } else {
                    EDGE_START
                        + run
                            .edge
                            .windows(2)
                            .find(|pair| pair[1].1 >= swing)
                            .map(|pair| {
                                pair[0].0 + (swing - pair[0].1) * (pair[1].0 - pair[0].0) / (pair[1].1 - pair[0].1)
                            })
                            .context("the input edge never reaches the input threshold")?
                };
                let (charge, window_ns) = (criterion.share(), criterion.window_ns().unwrap_or_default());
                let end = origin + window_ns * 1e-9;
                stop = stop.max(end + WINDOW_FIXED);
                statements.extend([
                    format!("meas tran check_settled find i(vheld) at={end:e}"),
                    "let check_charge = integ(i(vheld) - check_settled)".to_string(),
                    format!("meas tran check_first find check_charge at={origin:e}"),
                    format!("meas tran check_last find check_charge at={end:e}"),
                    "let check_part = (check_charge - check_first) / (check_last - check_first)".to_string(),
                    format!("meas tran check_off when check_part={charge:e} rise=1 td={origin:e}"),
                ]);
            }
        }
        statements
    } else {
        let output_level = if run.output_rises { levels.output.0 } else { levels.output.1 } * supply;
        let output_way = if run.output_rises { "rise" } else { "fall" };
        let (first, last) =
            if run.output_rises { (levels.rise.0, levels.rise.1) } else { (levels.fall.1, levels.fall.0) };
        vec![
            format!(
                "meas tran check_delay trig v({input_node}) val={input_level:e} {input_way}=1 targ v({output_node}) val={output_level:e} {output_way}=1"
            ),
            format!(
                "meas tran check_slew trig v({output_node}) val={:e} {output_way}=1 targ v({output_node}) val={:e} {output_way}=1",
                first * supply,
                last * supply
            ),
        ]
    };
    Ok(Attempt { commands, analysis: format!("tran {MAX_STEP:e} {stop:e} 0 {MAX_STEP:e}"), measure: None, statements })
}

/// Values of one run in ns, each with its quantity. The held current of a
/// disable run must be non-zero and flow the way the edge says: out of the
/// source into a driver pulling low (0 to Z, negative), into it from a
/// driver pulling high (1 to Z, positive).
pub fn run_values(kind: Kind, edge: Edge, values: &[f64], derate: f64) -> Result<Vec<(Quantity, f64)>, String> {
    if kind != Kind::Disable {
        let [delay, slew] = values else {
            return Err(format!("{} values where 2 were measured", values.len()));
        };
        return Ok(vec![(Quantity::Delay, delay * 1e9), (Quantity::Slew, slew * 1e9 / derate)]);
    }
    // A charge criterion measures three values more between the input and the release.
    let (held, input, off) = match values {
        [held, input, off] | [held, input, _, _, _, off] => (held, input, off),
        _ => return Err(format!("{} values where 3 or 6 were measured", values.len())),
    };
    let expected = match edge {
        Edge::Rise => -1.0,
        Edge::Fall => 1.0,
    };
    if !(held.is_finite() && held * expected > 0.0) {
        return Err(format!(
            "held current {held:e} A before the {} disable edge, where the driver must {} the output",
            if edge == Edge::Rise { "0 to Z" } else { "1 to Z" },
            if edge == Edge::Rise { "pull down" } else { "pull up" }
        ));
    }
    Ok(vec![(Quantity::Delay, (off - input) * 1e9)])
}

/// Greatest value of each output edge and quantity over the states. A value
/// that is not a number is kept, so that it fails the comparison.
pub fn slowest(values: &[(Edge, Quantity, f64)]) -> BTreeMap<(Edge, Quantity), f64> {
    let mut slowest: BTreeMap<(Edge, Quantity), f64> = BTreeMap::new();
    for &(edge, quantity, value) in values {
        let entry = slowest.entry((edge, quantity)).or_insert(value);
        *entry = if entry.is_nan() || value.is_nan() { f64::NAN } else { entry.max(value) };
    }
    slowest
}

/// A timing group to check, with its points in library units
pub struct Group {
    cell: String,
    name: String,
    kind: Kind,
    tables: BTreeMap<String, Table>,
    /// Tables that are compared, those of the kind that hold a grid
    compared: Vec<(Edge, Quantity)>,
    points: Vec<(String, f64, f64)>,
    /// Output edge of each run of a point, in run order
    layout: Vec<Edge>,
    time_unit: f64,
    derate: f64,
    /// Faults of the group found before any run, each failing the check
    problems: Vec<String>,
}

impl Group {
    pub fn problems(&self) -> &[String] {
        &self.problems
    }
}

/// The check's testbenches of every tri-state timing group of the written
/// libraries, one run for each point, state and output edge
pub fn benches(config: &Config, shipped: &Shipped, build: &Path) -> Result<(Vec<Bench>, Vec<Group>)> {
    let kit = &shipped.kit;
    let criteria = config.disable.criteria();
    let mut benches = Vec::new();
    let mut groups = Vec::new();
    for corner in &config.corner {
        let (header, cells) = written(build, corner, shipped.header.nom_process)?;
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
                    // note a wrong sense or disable transition, and still run the group
                    let kind = Kind::of(group.timing_type);
                    let mut problems = Vec::new();
                    if let Err(error) = check_sense(cell, pin, group) {
                        problems.push(format!("{error:#}"));
                    }
                    problems.extend(check_transitions(&cell.name, group));
                    let edges = written_edges(group);
                    let mut plans = edge_plans(cell, pin, group).with_context(|| format!("{} {name}", cell.name))?;
                    plans.retain(|plan| edges.contains(&plan.edge));

                    // gather the points of the compared tables of the written edges, every point
                    // compared on every table
                    let mut compared = Vec::new();
                    let mut points = Vec::new();
                    for &(edge, quantity) in kind.compared().iter().filter(|(edge, _)| edges.contains(edge)) {
                        let table_name = quantity.table(edge);
                        let Some(table) = group.tables.get(table_name) else {
                            problems.push(format!("{} {name} has no {table_name}", cell.name));
                            continue;
                        };
                        match table_points(table) {
                            Ok(found) => {
                                compared.push((edge, quantity));
                                for (what, slew, index) in found {
                                    points.push((format!("{table_name} {what}"), slew, index));
                                }
                            }
                            Err(error) => problems.push(format!("{} {name} {table_name}: {error:#}", cell.name)),
                        }
                    }

                    // one run a point, output edge and state
                    let mut runs = Vec::new();
                    let mut layout = Vec::new();
                    for (what, slew, index) in &points {
                        let load = match kind {
                            Kind::Disable => None,
                            _ => Some(
                                external_load(index * header.cap_unit_pf, z * header.cap_unit_pf)
                                    .with_context(|| format!("{} {name} {what}", cell.name))?,
                            ),
                        };
                        let edge = input_edge(&header, *slew)?;
                        let mut expected: f64 = 0.0;
                        for (table_edge, quantity) in &compared {
                            let table = &group.tables[quantity.table(*table_edge)];
                            expected = expected.max(interpolate(table, *slew, *index)?.abs());
                        }
                        let window = WINDOW_FIXED + WINDOW_FACTOR * 2.0 * expected * header.time_unit_ns * 1e-9;
                        layout.clear();
                        for plan in &plans {
                            for state in &plan.states {
                                let run = EdgeRun {
                                    kind,
                                    related: &group.related_pin,
                                    output: &pin.name,
                                    state,
                                    edge: &edge,
                                    input_rises: plan.input_rises,
                                    output_rises: plan.edge == Edge::Rise,
                                    load,
                                    criterion: (kind == Kind::Disable)
                                        .then(|| criteria.of(plan.edge == Edge::Fall).first().copied())
                                        .flatten(),
                                    window,
                                };
                                runs.push(vec![edge_run(&header, &run)?]);
                                layout.push(plan.edge);
                            }
                        }
                    }
                    let text = deck(kit, &corner.process, cell, pin, group, header.nom_voltage, &criteria)?;
                    benches.push(Bench { name: format!("{}.{name}.check", cell.name), deck: text, runs });
                    groups.push(Group {
                        cell: cell.name.clone(),
                        name,
                        kind,
                        tables: group.tables.clone(),
                        compared,
                        points,
                        layout,
                        time_unit: header.time_unit_ns,
                        derate: header.slew_derate,
                        problems,
                    });
                }
            }
        }
    }
    Ok((benches, groups))
}

/// `guts check tables`. The written tables of every tri-state output are compared with runs of
/// the check's own testbenches, with the index less the written Z capacitance placed outside the
/// cell, or the output held at the header's output threshold for a disable table.
pub fn run(config: Config, jobs: usize, build: &Path) -> Result<()> {
    // plan the check's own runs
    let bound = use_bound(&config)?;
    let shipped = Shipped::read(&config)?;
    let (benches, groups) = benches(&config, &shipped, build)?;
    ensure!(!benches.is_empty(), "guts check tables: the written libraries hold no tri-state table");

    // simulate and compare
    let simulator = Simulator::open(&shipped.kit, &shipped.header, &shipped.process, build, jobs)?;
    let answers = simulator.simulate(&benches, "check tables")?;
    let mut comparisons = Vec::new();
    let mut failures = Vec::new();
    for (group, answers) in groups.iter().zip(answers) {
        failures.extend(group.problems.iter().cloned());
        if group.points.is_empty() {
            continue;
        }
        let per_point = group.layout.len();
        ensure!(
            per_point > 0 && answers.len() == per_point * group.points.len(),
            "{} {}: the runs do not fill its points",
            group.cell,
            group.name
        );
        for ((what, slew, index), runs) in group.points.iter().zip(answers.chunks(per_point)) {
            // keep the slowest state of each output edge
            let mut values = Vec::new();
            let mut failed = None;
            for (edge, answer) in group.layout.iter().zip(runs) {
                let run = match answer {
                    Ok(run) => run_values(group.kind, *edge, run, group.derate),
                    Err(error) => Err(error.clone()),
                };
                match run {
                    Ok(run) => values.extend(run.into_iter().map(|(quantity, value)| (*edge, quantity, value))),
                    Err(error) => failed = Some(error),
                }
            }
            if let Some(error) = failed {
                failures.push(format!("run of {} {} {what}: {error}", group.cell, group.name));
                continue;
            }
            let measured = slowest(&values);

            // compare each table
            for (edge, quantity) in &group.compared {
                let name = quantity.table(*edge);
                let value = interpolate(&group.tables[name], *slew, *index)? * group.time_unit;
                let direct = measured
                    .get(&(*edge, *quantity))
                    .with_context(|| format!("{} {} {what}: no run measured {name}", group.cell, group.name))?;
                comparisons.push(Comparison::new(
                    format!(
                        "{} {} {name} at {what} of a table (slew {slew:.5}, load {index:.6})",
                        group.cell, group.name
                    ),
                    value,
                    *direct,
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
    use crate::liberty::read::read_library;

    /// Header and ebufn_1 of the hand-written tri-state case
    fn case() -> (Header, Cell) {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/tristate.lib");
        let (header, mut cells) = read_library(&path).unwrap();
        (header, cells.remove(0))
    }

    fn group(cell: &Cell, timing_type: TimingType) -> TimingGroup {
        cell.pin("Z").unwrap().timing.iter().find(|group| group.timing_type == timing_type).unwrap().clone()
    }

    fn plans(cell: &Cell, group: &TimingGroup) -> Result<Vec<EdgePlan>> {
        edge_plans(cell, cell.pin("Z").unwrap(), group)
    }

    fn data(level: bool) -> Vec<Vec<(String, bool)>> {
        vec![vec![("A".to_string(), level)]]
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

    #[test]
    fn enable_and_disable_edges_follow_the_three_state_function() {
        println!("edges and data states of the enable, disable and combinational groups of ebufn_1");
        let (_, cell) = case();

        // enable: TE_B falls, and A is the level the output goes to
        let enable = group(&cell, TimingType::ThreeStateEnable);
        let expected = vec![
            EdgePlan { edge: Edge::Rise, input_rises: false, states: data(true) },
            EdgePlan { edge: Edge::Fall, input_rises: false, states: data(false) },
        ];
        assert_eq!(plans(&cell, &enable).unwrap(), expected);

        // disable: TE_B rises, and A is the level the output leaves
        let disable = group(&cell, TimingType::ThreeStateDisable);
        let expected = vec![
            EdgePlan { edge: Edge::Rise, input_rises: true, states: data(false) },
            EdgePlan { edge: Edge::Fall, input_rises: true, states: data(true) },
        ];
        assert_eq!(plans(&cell, &disable).unwrap(), expected);

        // combinational: A follows, TE_B holds the driver on
        let combinational = group(&cell, TimingType::Combinational);
        let on = vec![vec![("TE_B".to_string(), false)]];
        let expected = vec![
            EdgePlan { edge: Edge::Rise, input_rises: true, states: on.clone() },
            EdgePlan { edge: Edge::Fall, input_rises: false, states: on },
        ];
        assert_eq!(plans(&cell, &combinational).unwrap(), expected);
    }

    #[test]
    fn a_sense_against_the_three_state_function_is_refused() {
        println!("enable and disable groups whose sense, related pin or when does not fit");
        let (_, cell) = case();
        for timing_type in [TimingType::ThreeStateEnable, TimingType::ThreeStateDisable] {
            let good = group(&cell, timing_type);

            // flip the sense, or make it non_unate, and still plan the function's edge
            for sense in [TimingSense::NonUnate, TimingSense::PositiveUnate, TimingSense::NegativeUnate] {
                let changed = TimingGroup { timing_sense: sense, ..good.clone() };
                let result = check_sense(&cell, cell.pin("Z").unwrap(), &changed);
                println!("  {} {}: {:?}", timing_type.liberty_name(), sense.liberty_name(), result.as_ref().err());
                assert_eq!(result.is_ok(), sense == good.timing_sense);
                assert_eq!(plans(&cell, &changed).unwrap(), plans(&cell, &good).unwrap());
            }

            // relate it to the data pin
            let data_pin = TimingGroup { related_pin: "A".into(), ..good.clone() };
            assert!(plans(&cell, &data_pin).is_err());

            // leave one edge without a state
            let when = TimingGroup { when: Some("!A".into()), ..good };
            assert!(plans(&cell, &when).is_err());
        }
    }

    fn scalar(value: f64) -> Table {
        Table { template: "scalar".into(), index_1: Vec::new(), index_2: Vec::new(), values: vec![vec![value]] }
    }

    #[test]
    fn disable_transitions_must_be_scalar_zero() {
        println!("disable transitions: scalar zero passes; non-zero, non-scalar or missing fails");
        let (_, cell) = case();
        let good = group(&cell, TimingType::ThreeStateDisable);
        assert!(check_transitions(&cell.name, &good).is_empty());
        let with = |name: &str, table: Option<Table>| {
            let mut changed = good.clone();
            match table {
                Some(table) => changed.tables.insert(name.to_string(), table),
                None => changed.tables.remove(name),
            };
            check_transitions(&cell.name, &changed)
        };
        for name in ["rise_transition", "fall_transition"] {
            for table in [
                Some(scalar(0.001)),
                Some(scalar(-1e-12)),
                Some(scalar(f64::NAN)),
                Some(Table { index_1: vec![0.01, 1.5], values: vec![vec![0.0], vec![0.0]], ..scalar(0.0) }),
                Some(Table {
                    index_1: vec![0.01, 1.5],
                    index_2: vec![0.002, 0.08],
                    values: vec![vec![0.0, 0.0], vec![0.0, 0.0]],
                    ..scalar(0.0)
                }),
                None,
            ] {
                let problems = with(name, table);
                println!("  {name}: {problems:?}");
                assert_eq!(problems.len(), 1);
                assert!(problems[0].contains(name));
            }
        }

        println!("left-out edges: an edge without its delay table must have no transition either");
        for (delay, transition) in [("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")] {
            // leave the whole edge out
            let mut one_edge = good.clone();
            one_edge.tables.remove(delay);
            one_edge.tables.remove(transition);
            assert!(check_transitions(&cell.name, &one_edge).is_empty(), "{delay} left out whole");
            assert_eq!(written_edges(&one_edge).len(), 1);

            // keep a stray transition
            let mut stray = good.clone();
            stray.tables.remove(delay);
            let problems = check_transitions(&cell.name, &stray);
            assert!(problems.len() == 1 && problems[0].contains(transition), "{problems:?}");
        }
        let mut empty = good.clone();
        empty.tables.clear();
        assert!(!check_transitions(&cell.name, &empty).is_empty(), "a group without tables");
    }

    #[test]
    fn disable_values_need_a_held_current_of_the_edges_sign() {
        println!("disable run values: the held current's sign, zero, count; enable and combinational values");

        // take a negative disable time
        let rise = run_values(Kind::Disable, Edge::Rise, &[-1e-4, 3.0e-10, 2.9e-10], 1.0).unwrap();
        assert_eq!(rise.len(), 1);
        assert_eq!(rise[0].0, Quantity::Delay);
        assert!((rise[0].1 + 0.01).abs() < 1e-12);
        let fall = run_values(Kind::Disable, Edge::Fall, &[2e-5, 3.0e-10, 3.5e-10], 1.0).unwrap();
        assert!((fall[0].1 - 0.05).abs() < 1e-12);

        // refuse a current of the wrong sign, zero or not a number, and a wrong count
        for (edge, values) in [
            (Edge::Rise, vec![1e-4, 3.0e-10, 3.5e-10]),
            (Edge::Fall, vec![-1e-4, 3.0e-10, 3.5e-10]),
            (Edge::Rise, vec![0.0, 3.0e-10, 3.5e-10]),
            (Edge::Fall, vec![f64::NAN, 3.0e-10, 3.5e-10]),
            (Edge::Fall, vec![1e-4, 3.0e-10]),
        ] {
            let result = run_values(Kind::Disable, edge, &values, 1.0);
            println!("  {edge:?} {values:?}: {}", result.as_ref().unwrap_err());
            assert!(result.is_err());
        }

        // derate the transition of an enable run
        let enable = run_values(Kind::Enable, Edge::Rise, &[1e-10, 5e-11], 0.5).unwrap();
        assert_eq!(enable, vec![(Quantity::Delay, 0.1), (Quantity::Slew, 0.1)]);
        assert!(run_values(Kind::Combinational, Edge::Fall, &[1e-10], 1.0).is_err());
    }

    #[test]
    fn slowest_state_in_both_orders() {
        println!("slowest state of each edge and quantity, in both orders");
        let low = (Edge::Rise, Quantity::Delay, -0.02);
        let high = (Edge::Rise, Quantity::Delay, 0.01);
        let other = (Edge::Fall, Quantity::Delay, -0.05);
        for values in [[low, high, other], [high, low, other]] {
            let slowest = slowest(&values);
            assert_eq!(slowest[&(Edge::Rise, Quantity::Delay)], 0.01);
            assert_eq!(slowest[&(Edge::Fall, Quantity::Delay)], -0.05);
        }
        let nan = (Edge::Rise, Quantity::Delay, f64::NAN);
        assert!(slowest(&[nan, high])[&(Edge::Rise, Quantity::Delay)].is_nan());
        assert!(slowest(&[high, nan])[&(Edge::Rise, Quantity::Delay)].is_nan());
    }

    /// A driver waveform whose entries all differ, in a header with its time unit in ps
    fn bent_waveform() -> Header {
        let (mut header, _) = case();
        header.time_unit_ns = 0.001;
        header.driver_waveform = Some(crate::liberty::DriverWaveform {
            name: Some("bent".into()),
            slews: vec![100.0, 200.0, 500.0],
            voltages: vec![0.0, 0.3, 1.0],
            times: vec![vec![10.0, 50.0, 170.0], vec![20.0, 110.0, 330.0], vec![40.0, 290.0, 830.0]],
        });
        header
    }

    fn assert_edge(edge: &[(f64, f64)], expected: &[(f64, f64)]) {
        assert_eq!(edge.len(), expected.len(), "{edge:?}");
        for ((time, share), (want_time, want_share)) in edge.iter().zip(expected) {
            assert!((time - want_time).abs() < 1e-21 && share == want_share, "{edge:?} against {expected:?}");
        }
    }

    #[test]
    fn input_edge_interpolates_between_the_waveforms_slews() {
        println!("input edge: on a slew, off the grid, in the last interval, against a hand calculation");
        let header = bent_waveform();

        // take a row as it stands, less its start
        assert_edge(&input_edge(&header, 200.0).unwrap(), &[(0.0, 0.0), (90e-12, 0.3), (310e-12, 1.0)]);

        // a quarter of the way into the first interval: 12.5, 65 and 210 ps
        assert_edge(&input_edge(&header, 125.0).unwrap(), &[(0.0, 0.0), (52.5e-12, 0.3), (197.5e-12, 1.0)]);

        // half way into the last interval: 30, 200 and 580 ps
        assert_edge(&input_edge(&header, 350.0).unwrap(), &[(0.0, 0.0), (170e-12, 0.3), (550e-12, 1.0)]);

        // at both ends
        assert_edge(&input_edge(&header, 100.0).unwrap(), &[(0.0, 0.0), (40e-12, 0.3), (160e-12, 1.0)]);
        assert_edge(&input_edge(&header, 500.0).unwrap(), &[(0.0, 0.0), (250e-12, 0.3), (790e-12, 1.0)]);
    }

    #[test]
    fn input_edge_refuses_a_slew_outside_the_waveform() {
        println!("input edge: just outside the waveform's slews, no waveform, a garbled waveform");
        let header = bent_waveform();
        for slew in [99.99, 500.01, 0.0, -200.0, f64::NAN] {
            let result = input_edge(&header, slew);
            println!("  {slew}: {}", result.as_ref().unwrap_err());
            assert!(result.is_err());
        }

        // refuse a header without a waveform, or with one garbled
        let mut none = header.clone();
        none.driver_waveform = None;
        assert!(input_edge(&none, 200.0).is_err());
        let mut short = header.clone();
        short.driver_waveform.as_mut().unwrap().times[1].pop();
        assert!(input_edge(&short, 200.0).is_err());
        let mut flat = header;
        flat.driver_waveform.as_mut().unwrap().slews[1] = 100.0;
        assert!(input_edge(&flat, 150.0).is_err());
    }

    #[test]
    fn the_held_level_follows_the_headers_output_thresholds() {
        println!("disable runs: the output held at the output threshold of the table's edge");
        let (mut header, _) = case();
        let edge = input_edge(&header, 0.12).unwrap();
        let state = [("A".to_string(), true)];
        let held = |header: &Header, output_rises: bool| {
            let run = EdgeRun {
                kind: Kind::Disable,
                related: "TE_B",
                output: "Z",
                state: &state,
                edge: &edge,
                input_rises: true,
                output_rises,
                load: None,
                criterion: Some(Criterion::Current(0.05)),
                window: 1e-9,
            };
            let commands = edge_run(header, &run).unwrap().commands;
            let held: Vec<String> = commands.into_iter().filter(|command| command.starts_with("alter vheld")).collect();
            println!("  {held:?}");
            assert_eq!(held.len(), 1);
            held[0].strip_prefix("alter vheld dc = ").unwrap().parse::<f64>().unwrap()
        };
        assert_eq!(held(&header, true), 0.9);
        assert_eq!(held(&header, false), 0.9);

        // move the rise and fall thresholds apart
        header.thresholds.output_rise = 40.0;
        header.thresholds.output_fall = 65.0;
        assert!((held(&header, true) - 0.72).abs() < 1e-12);
        assert!((held(&header, false) - 1.17).abs() < 1e-12);
    }

    #[test]
    fn runs_of_each_kind() {
        println!("run commands and meas statements of each kind");
        let (header, _) = case();
        let edge = input_edge(&header, 0.12).unwrap();
        let state = [("A".to_string(), true)];
        let run = |kind, output_rises, load| {
            edge_run(
                &header,
                &EdgeRun {
                    kind,
                    related: "TE_B",
                    output: "Z",
                    state: &state,
                    edge: &edge,
                    input_rises: kind == Kind::Disable,
                    output_rises,
                    load,
                    criterion: (kind == Kind::Disable).then_some(Criterion::Current(0.05)),
                    window: 1e-9,
                },
            )
            .unwrap()
        };

        // start an enable run at the other rail
        let rise = run(Kind::Enable, true, Some(0.005));
        assert!(rise.commands.contains(&"alter vstart dc = 0e0".to_string()), "{:?}", rise.commands);
        assert!(rise.commands.contains(&"alter cload = 5e-15".to_string()), "{:?}", rise.commands);
        assert!(rise.statements[0].contains("fall=1 targ v(z) val=9e-1 rise=1"), "{:?}", rise.statements);
        let fall = run(Kind::Enable, false, Some(0.005));
        assert!(fall.commands.contains(&"alter vstart dc = 1.8e0".to_string()), "{:?}", fall.commands);

        // hold a disable run's output and measure its current
        let disable = run(Kind::Disable, false, None);
        assert!(!disable.commands.iter().any(|command| command.contains("cload") || command.contains("vstart")));
        assert_eq!(
            disable.statements,
            [
                "meas tran check_held find i(vheld) at=2e-10",
                "meas tran check_input when v(te_b)=9e-1 rise=1",
                "meas tran check_off when v(scaled_fall)=check_held cross=1",
            ]
        );

        // integrate a charge from the input's 50 % point or from the start of its edge
        let charged = |criterion| {
            let run = EdgeRun {
                kind: Kind::Disable,
                related: "TE_B",
                output: "Z",
                state: &state,
                edge: &edge,
                input_rises: true,
                output_rises: false,
                load: None,
                criterion: Some(criterion),
                window: 1e-9,
            };
            edge_run(&header, &run).unwrap().statements
        };
        let half = edge.windows(2).find(|pair| pair[1].1 >= 0.5).unwrap();
        let middle = EDGE_START + half[0].0 + (0.5 - half[0].1) * (half[1].0 - half[0].0) / (half[1].1 - half[0].1);
        for (criterion, origin) in [
            (Criterion::Charge { charge: 0.5, window_ns: 2.5 }, middle),
            (Criterion::StartCharge { start_charge: 0.5, window_ns: 2.5 }, EDGE_START),
        ] {
            let statements = charged(criterion);
            println!("  {criterion}: {statements:?}");
            assert!(statements.contains(&format!("meas tran check_first find check_charge at={origin:e}")));
            assert!(statements.contains(&format!("meas tran check_settled find i(vheld) at={:e}", origin + 2.5e-9)));
            assert!(statements.contains(&format!("meas tran check_off when check_part=5e-1 rise=1 td={origin:e}")));
        }
        assert!(middle > EDGE_START + 1e-12, "the 50 % point must lie after the edge's start");

        // leave a combinational run's output free
        let combinational = run(Kind::Combinational, true, Some(0.005));
        assert!(!combinational.commands.iter().any(|command| command.contains("vstart")));
        assert_eq!(combinational.statements.len(), 2);
    }
}
