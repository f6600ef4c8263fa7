// Disable criterion study

use super::continuity::{departures, sweep_slews, Departure};
use super::kit_disable::{median, relative_error, MEDIAN_BOUND};
use crate::bound::Bound;
use crate::condition::Condition;
use crate::config::Config;
use crate::criterion::{Criteria, Criterion};
use crate::liberty::{read, Cell, TimingType};
use crate::models::{ArcSummary, CellModels, Expected};
use crate::plan::arcs::{plan_cell, Arc, BenchKind, States};
use crate::plan::{Netlist, Shipped, Testbench};
use crate::simulate::Simulator;
use crate::target::Edge;
use anyhow::{bail, ensure, Context, Result};
use std::fmt::Write as _;
use std::path::Path;

/// The two output edges of a disable arc, by the level that the driver held before the release
pub const EDGES: [(bool, &str); 2] = [(false, "0 to Z"), (true, "1 to Z")];

/// Median of the relative errors of measured against shipped values, by the rule of the
/// kit-disable gate. A value that is not finite is refused.
pub fn median_error(pairs: &[(f64, f64)]) -> Result<f64> {
    ensure!(
        pairs.iter().all(|(measured, shipped)| measured.is_finite() && shipped.is_finite()),
        "a value is not finite"
    );
    let errors: Vec<f64> = pairs.iter().map(|&(measured, shipped)| relative_error(measured, shipped)).collect();
    median(&errors).context("no value to take the median of")
}

/// Delays of every candidate at one supply and temperature over a slew sweep
#[derive(Debug, Clone)]
pub struct Sweep {
    pub supply: f64,
    pub temperature: f64,
    /// Delays in ns by slew, then by candidate: (0 to Z, 1 to Z)
    pub delays: Vec<Vec<(f64, f64)>>,
}

impl Sweep {
    /// Delays of one candidate and edge over the sweep
    pub fn values(&self, candidate: usize, high: bool) -> Vec<f64> {
        self.delays.iter().map(|by_candidate| edge_value(by_candidate[candidate], high)).collect()
    }
}

fn edge_value((zero, one): (f64, f64), high: bool) -> f64 {
    if high {
        one
    } else {
        zero
    }
}

/// Disable values of one driver: at each shipped slew at the nominal supply and temperature, the
/// 0 to Z and 1 to Z delays in ns of each candidate and the shipped tables, and the sweeps
#[derive(Debug, Clone)]
pub struct CellStudy {
    pub cell: String,
    /// Shipped index_1 in ns
    pub slews: Vec<f64>,
    /// Delays by slew, then by candidate: (0 to Z, 1 to Z)
    pub delays: Vec<Vec<(f64, f64)>>,
    /// Shipped cell_rise (0 to Z) and cell_fall (1 to Z) in ns, by slew then load
    pub shipped_rise: Vec<Vec<f64>>,
    pub shipped_fall: Vec<Vec<f64>>,
    pub sweeps: Vec<Sweep>,
}

impl CellStudy {
    /// Pairs of measured and shipped values of one candidate and edge, every shipped entry of the
    /// edge's table (cell_rise for 0 to Z, cell_fall for 1 to Z), or of the other table if swapped
    pub fn pairs(&self, candidate: usize, high: bool, swapped: bool) -> Vec<(f64, f64)> {
        let rise_table = high == swapped;
        let shipped = if rise_table { &self.shipped_rise } else { &self.shipped_fall };
        let mut pairs = Vec::new();
        for (by_candidate, row) in self.delays.iter().zip(shipped) {
            let measured = edge_value(by_candidate[candidate], high);
            pairs.extend(row.iter().map(|&value| (measured, value)));
        }
        pairs
    }
}

/// Median error of each candidate on one edge over the given drivers
pub fn medians(studies: &[CellStudy], count: usize, high: bool, swapped: bool) -> Result<Vec<f64>> {
    (0..count)
        .map(|candidate| {
            let pairs: Vec<(f64, f64)> =
                studies.iter().flat_map(|study| study.pairs(candidate, high, swapped)).collect();
            median_error(&pairs)
        })
        .collect()
}

/// A point of a sweep that leaves the local trend
#[derive(Debug, Clone)]
pub struct Break {
    pub cell: String,
    pub supply: f64,
    pub temperature: f64,
    pub departure: Departure,
}

/// Points of every driver's sweeps at which one candidate on one edge leaves the local trend
pub fn breaks(studies: &[CellStudy], slews: &[f64], candidate: usize, high: bool, bound: &Bound) -> Result<Vec<Break>> {
    let mut found = Vec::new();
    for study in studies {
        for sweep in &study.sweeps {
            let values = sweep.values(candidate, high);
            let what = || format!("{} at {} V, {} C", study.cell, sweep.supply, sweep.temperature);
            for departure in departures(slews, &values, bound).with_context(what)? {
                found.push(Break {
                    cell: study.cell.clone(),
                    supply: sweep.supply,
                    temperature: sweep.temperature,
                    departure,
                });
            }
        }
    }
    Ok(found)
}

/// Index of the least value among the continuous candidates, the first of equal ones
pub fn least(values: &[f64], continuous: &[bool]) -> Result<usize> {
    ensure!(values.len() == continuous.len(), "{} medians for {} candidates", values.len(), continuous.len());
    let mut best: Option<usize> = None;
    for (index, value) in values.iter().enumerate() {
        ensure!(value.is_finite(), "candidate {index} has no finite median");
        if continuous[index] && best.is_none_or(|best| *value < values[best]) {
            best = Some(index);
        }
    }
    best.context("no candidate is continuous")
}

/// Whether a candidate's points past the trend spare every sweep of the given drivers
pub fn continuous_on(found: &[Break], cells: &[String]) -> bool {
    !found.iter().any(|point| cells.contains(&point.cell))
}

/// Table edge of a release: cell_rise holds 0 to Z and cell_fall 1 to Z
pub fn table_edge(high: bool) -> Edge {
    if high {
        Edge::Fall
    } else {
        Edge::Rise
    }
}

/// Whether a driver's 0 to Z and 1 to Z disable tables are written, read from the models that
/// `guts delay` would serve (build/models, else the committed models) by the write rule of the
/// Liberty writer. A driver without models or with other than one disable arc is refused.
pub fn written_edges(build: &Path, cell: &Cell, expected: &Expected) -> Result<[bool; 2]> {
    let models = CellModels::open(build, &crate::liberty::build::kit_cell(cell), expected)?;
    let arcs: Vec<&ArcSummary> =
        models.summary.arcs.iter().filter(|arc| arc.timing_type == "three_state_disable").collect();
    ensure!(
        arcs.len() == 1,
        "the models of {} in {} hold {} disable arcs, and the check takes one",
        cell.name,
        models.folder.display(),
        arcs.len()
    );
    Ok(EDGES.map(|(high, _)| arcs[0].edge_written(table_edge(high))))
}

/// Written edges whose configured criterion leaves the trend on the driver's own sweeps, each named
/// with its worst point. `written` lists each driver with its 0 to Z and 1 to Z state, and `found`
/// holds the points past the trend of each edge's configured criterion over every driver.
pub fn stepping_written_edges(written: &[(String, [bool; 2])], found: &[Vec<Break>; 2], configured: &[Criterion; 2]) -> Vec<String> {
    let mut problems = Vec::new();
    for (cell, states) in written {
        for (edge, (_, edge_name)) in EDGES.iter().enumerate() {
            if !states[edge] {
                continue;
            }
            let mine: Vec<&Break> = found[edge].iter().filter(|point| point.cell == *cell).collect();
            let ratio = |point: &Break| point.departure.departure.abs() / point.departure.allowed;
            let Some(worst) = mine.iter().copied().max_by(|a, b| ratio(a).total_cmp(&ratio(b))) else { continue };
            let point = &worst.departure;
            problems.push(format!(
                "{cell} {edge_name} is written, but its {} leaves the trend at {} points, the worst at {} V, {} C and {:.4} ns ({:.2} ps, departure {:.2} ps over {:.2} ps)",
                configured[edge],
                mine.len(),
                worst.supply,
                worst.temperature,
                point.slew,
                point.value * 1e3,
                point.departure * 1e3,
                point.allowed * 1e3
            ));
        }
    }
    problems
}

/// Refuse a study that cannot choose: fewer than two candidates, a candidate twice, or a configured
/// criterion that is not a candidate. Returns the index of the configured criterion.
pub fn configured_candidate(candidates: &[Criterion], configured: Criterion) -> Result<usize> {
    ensure!(
        candidates.len() >= 2,
        "the disable candidates are {}, and the study needs two or more to choose from",
        candidates.len()
    );
    for (index, candidate) in candidates.iter().enumerate() {
        ensure!(!candidates[..index].contains(candidate), "the disable candidates list {candidate} twice");
    }
    candidates
        .iter()
        .position(|candidate| *candidate == configured)
        .with_context(|| format!("the configured {configured} is not among the disable candidates"))
}

/// Judge the configured criterion of one edge, which must have the least median of the continuous
/// candidates. Of equal medians the earlier candidate counts as the least.
pub fn judge(candidates: &[Criterion], medians: &[f64], continuous: &[bool], configured: Criterion) -> Result<usize> {
    let index = configured_candidate(candidates, configured)?;
    ensure!(medians.len() == candidates.len(), "{} medians for {} candidates", medians.len(), candidates.len());
    let chosen = least(medians, continuous)?;
    ensure!(
        chosen == index,
        "the configured {configured} has a median of {:.1} %{}, but {} has the least of the continuous candidates, {:.1} %",
        100.0 * medians[index],
        if continuous[index] { "" } else { " and is not continuous" },
        candidates[chosen],
        100.0 * medians[chosen]
    );
    Ok(index)
}

/// The 0 to Z and 1 to Z delays of each candidate at one slew, each the slowest over the side
/// states that start the output low (0 to Z) or high (1 to Z, `high`). A value that is not finite
/// is refused, never passed over.
pub fn slowest_states(count: usize, runs: &[(bool, &[f64])]) -> Result<Vec<(f64, f64)>> {
    let mut zero = vec![f64::NEG_INFINITY; count];
    let mut one = vec![f64::NEG_INFINITY; count];
    for (high, values) in runs {
        ensure!(values.len() == count, "a disable run gave {} values for {count} candidates", values.len());
        let slowest = if *high { &mut one } else { &mut zero };
        for (index, (known, value)) in slowest.iter_mut().zip(values.iter()).enumerate() {
            ensure!(value.is_finite(), "a disable run gave {value} for candidate {index}");
            *known = known.max(*value);
        }
    }
    ensure!(zero.iter().chain(&one).all(|value| value.is_finite()), "no disable run of one of the edges");
    Ok(zero.into_iter().zip(one).collect())
}

fn disable_arc(plan_arcs: &[Arc], cell: &str) -> Result<Arc> {
    let arcs: Vec<&Arc> = plan_arcs.iter().filter(|arc| arc.bench == BenchKind::Disable).collect();
    ensure!(arcs.len() == 1, "{cell} has {} disable arcs, and the study takes one", arcs.len());
    Ok(arcs[0].clone())
}

/// Shipped disable tables in ns
fn shipped_tables(cell: &Cell, arc: &Arc, time_unit_ns: f64) -> Result<(Vec<Vec<f64>>, Vec<Vec<f64>>)> {
    // find the shipped disable group
    let pin = cell.pin(&arc.key.output).with_context(|| format!("{} has no pin {}", cell.name, arc.key.output))?;
    let group = pin
        .timing
        .iter()
        .find(|group| group.related_pin == arc.key.related && group.timing_type == TimingType::ThreeStateDisable)
        .with_context(|| format!("{} has no shipped disable group", cell.name))?;

    // take both delay tables
    let table = |name: &str| -> Result<Vec<Vec<f64>>> {
        let table = group.tables.get(name).with_context(|| format!("{} disable group has no {name}", cell.name))?;
        ensure!(
            table.values.len() == arc.slews.len(),
            "{} disable {name} has {} rows for {} slews",
            cell.name,
            table.values.len(),
            arc.slews.len()
        );
        Ok(table.values.iter().map(|row| row.iter().map(|value| value * time_unit_ns).collect()).collect())
    };
    Ok((table("cell_rise")?, table("cell_fall")?))
}

/// `guts check disable-criterion`: runs the disable testbench of every configured driver at the
/// shipped slews and the nominal supply and temperature, and over a slew sweep at each sample
/// condition, with every candidate criterion in the same runs. Each edge takes the candidate with
/// the least median error against the shipped tables of the study cells among those that are
/// continuous on the study cells' sweeps, and the check fails unless that is the configured
/// criterion. It also fails where a driver's disable table is written while the configured
/// criterion of its edge leaves the trend on that driver's sweeps.
pub fn run(config: Config, jobs: usize, build: &Path) -> Result<()> {
    // read the drivers' shipped groups
    let shipped = Shipped::read(&config)?;
    let disable = &config.disable;
    let names: Vec<&str> = disable.study_cells.iter().chain(&disable.report_cells).map(String::as_str).collect();
    let (header, cells) = read::read_file(&shipped.kit.liberty(&config.reference_corner), &names)?;
    let candidates = disable.candidates();
    let configured = [disable.criterion(disable.zero_to_z), disable.criterion(disable.one_to_z)];
    let share = disable.continuity_share;
    let bound = Bound::new(share * config.fit.write_relative, share * config.fit.write_absolute_ns)?;

    // refuse a study that cannot choose
    let mut configured_index = [0; 2];
    for (index, criterion) in configured_index.iter_mut().zip(configured) {
        *index = configured_candidate(&candidates, criterion)
            .map_err(|error| anyhow::anyhow!("guts check disable-criterion: {error}"))?;
    }

    // refuse a configured driver that the study leaves out
    let configured_cells: Vec<&str> = config.cells.iter().map(String::as_str).collect();
    let (_, every) = read::read_file(&shipped.kit.liberty(&config.reference_corner), &configured_cells)?;
    for cell in &every {
        let plan = plan_cell(cell, &header, &config.disable.criteria())?;
        let driver = plan.arcs.iter().any(|arc| arc.bench == BenchKind::Disable);
        ensure!(
            !driver || names.contains(&cell.name.as_str()),
            "guts check disable-criterion: {} has a disable arc but is in neither disable.study_cells nor \
             disable.report_cells, so no sweep judges its criteria",
            cell.name
        );
    }

    // read which disable tables each driver's models write
    let expected = crate::liberty::build::expected(&header, &shipped.process, &config)?;
    let mut written = Vec::new();
    for cell in &cells {
        let states = written_edges(build, cell, &expected)
            .with_context(|| format!("guts check disable-criterion: the written disable tables of {}", cell.name))?;
        written.push((cell.name.clone(), states));
    }

    // plan one testbench a driver, the shipped slews first and then the sweeps
    let criteria = Criteria { zero_to_z: candidates.clone(), one_to_z: candidates.clone() };
    let mut testbenches = Vec::new();
    let mut arcs = Vec::new();
    let mut sweep: Option<Vec<f64>> = None;
    for cell in &cells {
        let plan = plan_cell(cell, &header, &criteria)?;
        let arc = disable_arc(&plan.arcs, &cell.name)?;
        let settle = config.settle.get(&cell.name).with_context(|| format!("settle.{}: no estimate", cell.name))?;
        let slews = sweep_slews(arc.slews[0], arc.slews[arc.slews.len() - 1], disable.sweep_per_decade)?;
        ensure!(
            sweep.as_ref().is_none_or(|known| *known == slews),
            "{} has other disable slews than the first driver",
            cell.name
        );
        let at = |supply: f64, temperature: f64, slew: f64| Condition { supply, temperature, slew, load: arc.loads[0] };
        let mut conditions: Vec<Condition> =
            arc.slews.iter().map(|&slew| at(header.nom_voltage, header.nom_temperature, slew)).collect();
        for &supply in &config.sample.supplies {
            for &temperature in &config.sample.temperatures {
                conditions.extend(slews.iter().map(|&slew| at(supply, temperature, slew)));
            }
        }
        testbenches.push(Testbench::Arc {
            cell: cell.name.clone(),
            inputs: plan.inputs.clone(),
            arc: arc.clone(),
            netlist: Netlist::Kit,
            conditions,
            settle: settle.clone(),
        });
        arcs.push((cell, arc));
        sweep = Some(slews);
    }
    let sweep = sweep.context("no driver to study")?;

    // simulate every point
    let simulator = Simulator::open(&shipped.kit, &shipped.header, &shipped.process, build, jobs)?;
    let answers = simulator.run(&testbenches, "check disable-criterion")?;

    // keep the slowest state of each point
    let mut studies = Vec::new();
    let mut failures = Vec::new();
    for ((cell, arc), answers) in arcs.iter().zip(answers) {
        let points = arc.slews.len() + config.sample.supplies.len() * config.sample.temperatures.len() * sweep.len();
        ensure!(
            answers.len() == points * arc.states.len(),
            "{} gave {} disable runs for {points} points of {} states",
            cell.name,
            answers.len(),
            arc.states.len()
        );
        let mut delays = Vec::new();
        for (point, chunk) in answers.chunks(arc.states.len()).enumerate() {
            let mut runs = Vec::new();
            for (answer, states) in chunk.iter().zip(&arc.states) {
                let States::Disable { high, .. } = states else { bail!("{} disable arc with other states", cell.name) };
                match answer {
                    Ok(values) => runs.push((*high, values.as_slice())),
                    Err(error) => failures.push(format!("{} point {point}: {error}", cell.name)),
                }
            }
            if runs.len() == chunk.len() {
                delays.push(slowest_states(candidates.len(), &runs).with_context(|| cell.name.clone())?);
            }
        }
        if delays.len() != points {
            continue;
        }
        let sweeps_delays = delays.split_off(arc.slews.len());
        let mut sweeps = Vec::new();
        let mut chunks = sweeps_delays.chunks(sweep.len());
        for &supply in &config.sample.supplies {
            for &temperature in &config.sample.temperatures {
                let delays = chunks.next().context("a sweep is missing")?.to_vec();
                sweeps.push(Sweep { supply, temperature, delays });
            }
        }
        let (shipped_rise, shipped_fall) = shipped_tables(cell, arc, header.time_unit_ns)?;
        studies.push(CellStudy {
            cell: cell.name.clone(),
            slews: arc.slews.clone(),
            delays,
            shipped_rise,
            shipped_fall,
            sweeps,
        });
    }
    if !failures.is_empty() {
        for failure in &failures {
            eprintln!("guts check disable-criterion: failed run: {failure}");
        }
        bail!("guts check disable-criterion: {} disable runs failed, so the study cannot choose", failures.len());
    }

    // take the medians and the breaks of each edge
    let chosen_by: Vec<CellStudy> =
        studies.iter().filter(|study| disable.study_cells.contains(&study.cell)).cloned().collect();
    ensure!(!chosen_by.is_empty(), "disable.study_cells names no cell that was studied");
    let mut text = String::new();
    let mut listed = String::from("edge,criterion,cell,supply,temperature,slew,value_ps,departure_ps,allowed_ps\n");
    let mut verdicts = Vec::new();
    let mut configured_found: [Vec<Break>; 2] = [Vec::new(), Vec::new()];
    for (edge, (high, edge_name)) in EDGES.iter().enumerate() {
        let named = medians(&chosen_by, candidates.len(), *high, false)?;
        let swapped = medians(&chosen_by, candidates.len(), *high, true)?;
        let mut per_cell = Vec::new();
        for study in &studies {
            per_cell.push(medians(std::slice::from_ref(study), candidates.len(), *high, false)?);
        }
        let mut found = Vec::new();
        for candidate in 0..candidates.len() {
            found.push(breaks(&studies, &sweep, candidate, *high, &bound)?);
        }
        let continuous: Vec<bool> = found.iter().map(|points| continuous_on(points, &disable.study_cells)).collect();
        configured_found[edge] = found[configured_index[edge]].clone();

        // print the medians
        let cells_header: Vec<String> = studies
            .iter()
            .map(|study| {
                let reported = !disable.study_cells.contains(&study.cell);
                format!("{}{}", study.cell, if reported { " (reported only)" } else { "" })
            })
            .collect();
        writeln!(text, "{edge_name}, judged against the shipped cell_{}:\n", if *high { "fall" } else { "rise" })?;
        writeln!(
            text,
            "| criterion | points past the trend, study cells | all drivers | median, study cells | {} | median against the other table |",
            cells_header.join(" | ")
        )?;
        writeln!(text, "|---|---|---|---|{}---|", "---|".repeat(studies.len()))?;
        for (k, candidate) in candidates.iter().enumerate() {
            let cells: Vec<String> = per_cell.iter().map(|medians| format!("{:.1} %", 100.0 * medians[k])).collect();
            let on_study = found[k].iter().filter(|point| disable.study_cells.contains(&point.cell)).count();
            writeln!(
                text,
                "| {candidate} | {on_study} | {} | {:.1} % | {} | {:.1} % |",
                found[k].len(),
                100.0 * named[k],
                cells.join(" | "),
                100.0 * swapped[k]
            )?;
        }

        // print where each candidate leaves the trend
        writeln!(text, "\n{edge_name}, the worst point of each driver that leaves the trend (over {bound}):\n")?;
        writeln!(
            text,
            "| criterion | driver | points | condition | slew (ns) | value (ps) | departure (ps) | allowed (ps) |"
        )?;
        writeln!(text, "|---|---|---|---|---|---|---|---|")?;
        for (k, candidate) in candidates.iter().enumerate() {
            for study in &studies {
                let mine: Vec<&Break> = found[k].iter().filter(|point| point.cell == study.cell).collect();
                let worst = mine.iter().max_by(|a, b| {
                    let ratio = |point: &Break| point.departure.departure.abs() / point.departure.allowed;
                    ratio(a).total_cmp(&ratio(b))
                });
                if let Some(worst) = worst {
                    let point = &worst.departure;
                    writeln!(
                        text,
                        "| {candidate} | {} | {} | {} V, {} C | {:.4} | {:.2} | {:.2} | {:.2} |",
                        study.cell,
                        mine.len(),
                        worst.supply,
                        worst.temperature,
                        point.slew,
                        point.value * 1e3,
                        point.departure * 1e3,
                        point.allowed * 1e3
                    )?;
                }
            }
            for point in &found[k] {
                let departure = &point.departure;
                writeln!(
                    listed,
                    "{edge_name},{candidate},{},{},{},{:.6},{:.4},{:.4},{:.4}",
                    point.cell,
                    point.supply,
                    point.temperature,
                    departure.slew,
                    departure.value * 1e3,
                    departure.departure * 1e3,
                    departure.allowed * 1e3
                )?;
            }
        }
        writeln!(text)?;

        // judge the configured criterion
        let verdict = judge(&candidates, &named, &continuous, configured[edge]);
        if let Ok(index) = verdict {
            for (study, medians) in studies.iter().zip(&per_cell) {
                if medians[index] > MEDIAN_BOUND {
                    writeln!(
                        text,
                        "{edge_name}: {} has a median of {:.1} % at {}, over the {:.0} % of the kit-disable gate.\n",
                        study.cell,
                        100.0 * medians[index],
                        candidates[index],
                        100.0 * MEDIAN_BOUND
                    )?;
                }
            }
        }
        verdicts.push((edge_name, verdict.map(|index| (candidates[index], named[index]))));
    }

    // print the delays at the shipped slews
    for study in &studies {
        writeln!(
            text,
            "{} at {} V and {} C, delays in ps (0 to Z, 1 to Z) by slew:\n",
            study.cell, header.nom_voltage, header.nom_temperature
        )?;
        let names: Vec<String> = candidates.iter().map(Criterion::to_string).collect();
        writeln!(text, "| slew (ns) | {} | shipped |", names.join(" | "))?;
        writeln!(text, "|---|{}---|", "---|".repeat(candidates.len()))?;
        for (index, by_candidate) in study.delays.iter().enumerate() {
            let values: Vec<String> =
                by_candidate.iter().map(|(zero, one)| format!("{:.1}, {:.1}", zero * 1e3, one * 1e3)).collect();
            writeln!(
                text,
                "| {} | {} | {:.1}, {:.1} |",
                study.slews[index],
                values.join(" | "),
                study.shipped_rise[index][0] * 1e3,
                study.shipped_fall[index][0] * 1e3
            )?;
        }
        writeln!(text)?;
    }
    print!("{text}");

    // list every sweep value
    let names: Vec<String> = candidates.iter().map(Criterion::to_string).collect();
    let mut sweeps = String::from("cell,supply,temperature,slew,criterion,zero_to_z_ps,one_to_z_ps\n");
    for study in &studies {
        for sweep_at in &study.sweeps {
            for (slew, by_candidate) in sweep.iter().zip(&sweep_at.delays) {
                for (name, (zero, one)) in names.iter().zip(by_candidate) {
                    writeln!(
                        sweeps,
                        "{},{},{},{slew:.6},{name},{:.4},{:.4}",
                        study.cell,
                        sweep_at.supply,
                        sweep_at.temperature,
                        zero * 1e3,
                        one * 1e3
                    )?;
                }
            }
        }
    }
    let folder = build.join("report");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join("disable_criterion.md"), &text)?;
    std::fs::write(folder.join("disable_continuity.csv"), &listed)?;
    std::fs::write(folder.join("disable_sweeps.csv"), &sweeps)?;

    // fail unless each edge's configured criterion is chosen
    let mut failed = Vec::new();
    for (cell, states) in &written {
        let shown: Vec<String> = EDGES
            .iter()
            .zip(states)
            .map(|((_, edge_name), written)| format!("{edge_name} {}", if *written { "written" } else { "left out" }))
            .collect();
        eprintln!("guts check disable-criterion: {cell}: {}", shown.join(", "));
    }
    for problem in stepping_written_edges(&written, &configured_found, &configured) {
        failed.push(problem);
    }
    for (edge_name, verdict) in verdicts {
        match verdict {
            Ok((criterion, median)) => eprintln!(
                "guts check disable-criterion: {edge_name}: the configured {criterion} has the least median of the continuous candidates, {:.1} %",
                100.0 * median
            ),
            Err(error) => failed.push(format!("{edge_name}: {error}")),
        }
    }
    ensure!(failed.is_empty(), "guts check disable-criterion: {}", failed.join("; "));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const CURRENT: Criterion = Criterion::Current(0.02);
    const OTHER: Criterion = Criterion::Current(0.05);
    const CHARGE: Criterion = Criterion::Charge { charge: 0.05, window_ns: 1.0 };

    #[test]
    fn median_of_relative_errors() {
        println!("median: odd and even counts, any order, signs of the shipped value");
        // errors 10 %, 50 % and 20 %
        let odd = [(1.1, 1.0), (-1.5, -1.0), (2.4, 2.0)];
        assert!((median_error(&odd).unwrap() - 0.2).abs() < 1e-12);
        let mut reversed = odd;
        reversed.reverse();
        assert!((median_error(&reversed).unwrap() - 0.2).abs() < 1e-12);

        // errors 10 %, 20 %, 30 % and 40 %
        let even = [(1.4, 1.0), (0.9, 1.0), (1.2, 1.0), (0.7, 1.0)];
        assert!((median_error(&even).unwrap() - 0.25).abs() < 1e-12);

        println!("median: a shipped zero counts as the greatest error; no value and one not finite are refused");
        assert!((median_error(&[(0.1, 0.0), (1.1, 1.0), (1.1, 1.0)]).unwrap() - 0.1).abs() < 1e-12);
        assert!(median_error(&[(0.1, 0.0), (0.2, 0.0), (1.1, 1.0)]).unwrap().is_infinite());
        assert!(median_error(&[]).is_err());
        assert!(median_error(&[(f64::NAN, 1.0)]).is_err());
    }

    #[test]
    fn least_continuous_candidate_in_either_order() {
        println!("least median: the first of equal ones, unequal values in both orders, continuous ones only");
        let all = [true, true, true];
        assert_eq!(least(&[0.3, 0.2, 0.4], &all).unwrap(), 1);
        assert_eq!(least(&[0.4, 0.2, 0.3], &all).unwrap(), 1);
        assert_eq!(least(&[0.2, 0.3], &[true, true]).unwrap(), 0);
        assert_eq!(least(&[0.3, 0.2], &[true, true]).unwrap(), 1);
        assert_eq!(least(&[0.2, 0.2], &[true, true]).unwrap(), 0);

        // a step in the least one passes the choice to the next
        assert_eq!(least(&[0.3, 0.2, 0.4], &[true, false, true]).unwrap(), 0);
        assert_eq!(least(&[0.4, 0.2, 0.3], &[true, false, true]).unwrap(), 2);
        assert!(least(&[0.4, 0.2], &[false, false]).is_err());
        assert!(least(&[], &[]).is_err());
        assert!(least(&[0.1, f64::NAN], &[true, true]).is_err());
        assert!(least(&[0.1, 0.2], &[true]).is_err());
    }

    fn study() -> CellStudy {
        CellStudy {
            cell: "c".into(),
            slews: vec![0.01],
            delays: vec![vec![(0.030, -0.010)]],
            shipped_rise: vec![vec![0.031, 0.032]],
            shipped_fall: vec![vec![-0.011]],
            sweeps: Vec::new(),
        }
    }

    #[test]
    fn pairs_follow_the_edge_names() {
        println!("study pairs: 0 to Z against cell_rise, 1 to Z against cell_fall, and each against the other");
        let study = study();
        assert_eq!(study.pairs(0, false, false), [(0.030, 0.031), (0.030, 0.032)]);
        assert_eq!(study.pairs(0, true, false), [(-0.010, -0.011)]);
        assert_eq!(study.pairs(0, false, true), [(0.030, -0.011)]);
        assert_eq!(study.pairs(0, true, true), [(-0.010, 0.031), (-0.010, 0.032)]);
        for high in [false, true] {
            let named = medians(std::slice::from_ref(&study), 1, high, false).unwrap()[0];
            let swapped = medians(std::slice::from_ref(&study), 1, high, true).unwrap()[0];
            assert!(named < 0.1 && swapped > 1.0, "named {named}, swapped {swapped}");
        }
    }

    #[test]
    fn breaks_name_the_driver_condition_and_edge() {
        println!("continuity over sweeps: a step of 5 ps on the 1 to Z edge of one condition");
        let slews = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32];
        let bound = Bound::new(0.015, 0.0006).unwrap();
        let flat: Vec<Vec<(f64, f64)>> = slews.iter().map(|_| vec![(0.030, 0.040), (0.030, 0.040)]).collect();
        let mut stepped = flat.clone();
        for by_candidate in &mut stepped[3..] {
            by_candidate[1].1 = 0.035;
        }
        let mut study = study();
        study.sweeps = vec![
            Sweep { supply: 1.6, temperature: -25.0, delays: flat.clone() },
            Sweep { supply: 1.8, temperature: 25.0, delays: stepped },
        ];
        assert!(breaks(std::slice::from_ref(&study), &slews, 0, true, &bound).unwrap().is_empty());
        assert!(breaks(std::slice::from_ref(&study), &slews, 1, false, &bound).unwrap().is_empty());
        // The step departs by 5 ps and its neighbours by half of it the other way.
        let found = breaks(std::slice::from_ref(&study), &slews, 1, true, &bound).unwrap();
        let places: Vec<(f64, f64, f64, f64)> = found
            .iter()
            .map(|point| (point.supply, point.temperature, point.departure.slew, point.departure.departure))
            .collect();
        let expected = [(1.8, 25.0, 0.04, 0.0025), (1.8, 25.0, 0.08, -0.005), (1.8, 25.0, 0.16, 0.0025)];
        assert_eq!(places.len(), expected.len());
        for (place, expected) in places.iter().zip(expected) {
            assert_eq!((place.0, place.1, place.2), (expected.0, expected.1, expected.2));
            assert!((place.3 - expected.3).abs() < 1e-12, "{place:?}");
        }

        // refuse a sweep with a failed value
        study.sweeps[0].delays[2][0].0 = f64::NAN;
        assert!(breaks(std::slice::from_ref(&study), &slews, 0, false, &bound).is_err());
    }

    #[test]
    fn the_configured_criterion_must_have_the_least_continuous_median() {
        println!("criterion judgement: least, not least, just past a tie, both orders, a step");
        let candidates = [CURRENT, OTHER];
        let both = [true, true];
        assert_eq!(judge(&candidates, &[0.30, 0.20], &both, OTHER).unwrap(), 1);
        assert_eq!(judge(&candidates, &[0.20, 0.30], &both, CURRENT).unwrap(), 0);
        let result = judge(&candidates, &[0.20, 0.30], &both, OTHER);
        println!("  {}", result.as_ref().unwrap_err());
        assert!(result.is_err());
        assert!(judge(&candidates, &[0.30, 0.20], &both, CURRENT).is_err());

        // just past the least either way
        assert_eq!(judge(&candidates, &[0.2000001, 0.20], &both, OTHER).unwrap(), 1);
        assert!(judge(&candidates, &[0.1999999, 0.20], &both, OTHER).is_err());

        // a tie goes to the earlier candidate
        let result = judge(&candidates, &[0.20, 0.20], &both, OTHER);
        println!("  tie: {}", result.as_ref().unwrap_err());
        assert!(result.unwrap_err().to_string().contains("but current 2 % has the least"));
        assert_eq!(judge(&candidates, &[0.20, 0.20], &both, CURRENT).unwrap(), 0);

        // the least median with a step is passed over
        let result = judge(&candidates, &[0.30, 0.20], &[true, false], OTHER);
        println!("  step: {}", result.as_ref().unwrap_err());
        assert!(result.unwrap_err().to_string().contains("is not continuous"));
        assert_eq!(judge(&candidates, &[0.30, 0.20], &[true, false], CURRENT).unwrap(), 0);
        assert_eq!(judge(&[CURRENT, OTHER, CHARGE], &[0.30, 0.10, 0.20], &[true, false, true], CHARGE).unwrap(), 2);
    }

    #[test]
    fn a_study_that_cannot_choose_is_refused() {
        println!(
            "criterion judgement: one candidate, none, a criterion not among them, a candidate twice, no finite median, none continuous"
        );
        for (candidates, medians, continuous, configured) in [
            (vec![OTHER], vec![0.20], vec![true], OTHER),
            (vec![], vec![], vec![], OTHER),
            (vec![CURRENT, OTHER], vec![0.30, 0.20], vec![true, true], CHARGE),
            (vec![OTHER, OTHER], vec![0.20, 0.20], vec![true, true], OTHER),
            (vec![CURRENT, OTHER], vec![f64::NAN, 0.20], vec![true, true], OTHER),
            (vec![CURRENT, OTHER], vec![0.30, f64::NAN], vec![true, true], OTHER),
            (vec![CURRENT, OTHER], vec![0.30], vec![true, true], OTHER),
            (vec![CURRENT, OTHER], vec![0.30, 0.20], vec![false, false], OTHER),
        ] {
            let result = judge(&candidates, &medians, &continuous, configured);
            println!("  {candidates:?} {medians:?} {continuous:?} {configured}: {}", result.as_ref().unwrap_err());
            assert!(result.is_err());
        }
        assert!(configured_candidate(&[OTHER], OTHER).is_err());
        assert_eq!(configured_candidate(&[CURRENT, OTHER], OTHER).unwrap(), 1);

        // A NaN on the configured candidate, where it would be the least if passed over, first
        // as the only continuous candidate and then as the first
        for (medians, continuous, configured) in
            [([0.30, f64::NAN], [false, true], OTHER), ([f64::NAN, 0.20], [true, true], CURRENT)]
        {
            let result = judge(&[CURRENT, OTHER], &medians, &continuous, configured);
            println!("  NaN on the configured {configured}: {}", result.as_ref().unwrap_err());
            assert!(result.unwrap_err().to_string().contains("has no finite median"));
        }

        // a charge criterion and a share of the current of the same share differ
        assert_eq!(configured_candidate(&[OTHER, CHARGE], CHARGE).unwrap(), 1);
    }

    #[test]
    fn the_slowest_state_keeps_every_value() {
        println!("slowest side state: unequal values in both orders, and a value that is not a number");
        let low: &[f64] = &[0.030, -0.010];
        let high: &[f64] = &[0.040, -0.020];
        let other: &[f64] = &[0.050, 0.060];
        for runs in [[(false, low), (false, high), (true, other)], [(false, high), (false, low), (true, other)]] {
            assert_eq!(slowest_states(2, &runs).unwrap(), [(0.040, 0.050), (-0.010, 0.060)]);
        }

        // refuse a NaN in either order, a missing edge and a wrong count
        let nan: &[f64] = &[f64::NAN, 0.0];
        for runs in [vec![(false, nan), (false, low), (true, other)], vec![(false, low), (false, nan), (true, other)]] {
            let result = slowest_states(2, &runs);
            println!("  {}", result.as_ref().unwrap_err());
            assert!(result.is_err());
        }
        assert!(slowest_states(2, &[(false, low)]).is_err());
        assert!(slowest_states(2, &[(false, low), (true, &[0.05])]).is_err());
    }
    /// A driver whose sweep steps by 5 ps on 1 to Z at the given candidates
    fn stepping_study(cell: &str, stepping: &[usize]) -> CellStudy {
        let slews = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32];
        let mut delays: Vec<Vec<(f64, f64)>> = slews.iter().map(|_| vec![(0.030, 0.040), (0.030, 0.040)]).collect();
        for by_candidate in &mut delays[3..] {
            for &candidate in stepping {
                by_candidate[candidate].1 = 0.035;
            }
        }
        let mut study = study();
        study.cell = cell.into();
        study.sweeps = vec![Sweep { supply: 1.6, temperature: -25.0, delays }];
        study
    }

    #[test]
    fn the_choice_ignores_the_report_cells_steps() {
        println!("choice: a step on a report cell leaves the candidate in, a step on a study cell rules it out");
        let slews = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32];
        let bound = Bound::new(0.015, 0.0006).unwrap();
        let study_cells = vec!["study".to_string()];
        for (studies, chosen) in [
            ([stepping_study("study", &[]), stepping_study("report", &[1])], 1),
            ([stepping_study("report", &[1]), stepping_study("study", &[])], 1),
            ([stepping_study("study", &[1]), stepping_study("report", &[])], 0),
            ([stepping_study("report", &[]), stepping_study("study", &[1])], 0),
        ] {
            let continuous: Vec<bool> = (0..2)
                .map(|candidate| {
                    let found = breaks(&studies, &slews, candidate, true, &bound).unwrap();
                    continuous_on(&found, &study_cells)
                })
                .collect();
            println!("  {} first: continuous {continuous:?}", studies[0].cell);
            assert_eq!(least(&[0.30, 0.20], &continuous).unwrap(), chosen);
        }
    }

    #[test]
    fn a_written_edge_must_be_continuous_on_its_driver() {
        println!("written edges: a stepping 1 to Z fails when written and passes when left out, both orders");
        let slews = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32];
        let bound = Bound::new(0.015, 0.0006).unwrap();
        let studies = [stepping_study("stepping", &[1]), stepping_study("smooth", &[])];
        let configured = [CURRENT, OTHER];
        let found = [
            breaks(&studies, &slews, 1, false, &bound).unwrap(),
            breaks(&studies, &slews, 1, true, &bound).unwrap(),
        ];
        assert!(found[0].is_empty() && !found[1].is_empty());
        let stepping_written = ("stepping".to_string(), [true, true]);
        let stepping_left_out = ("stepping".to_string(), [true, false]);
        let smooth_written = ("smooth".to_string(), [true, true]);
        for drivers in [
            vec![stepping_written.clone(), smooth_written.clone()],
            vec![smooth_written.clone(), stepping_written.clone()],
        ] {
            let problems = stepping_written_edges(&drivers, &found, &configured);
            println!("  {problems:?}");
            assert_eq!(problems.len(), 1);
            assert!(problems[0].starts_with("stepping 1 to Z is written, but its current 5 %"), "{}", problems[0]);
            assert!(problems[0].contains("at 3 points, the worst at 1.6 V, -25 C and 0.0800 ns"), "{}", problems[0]);
        }
        for drivers in [
            vec![stepping_left_out.clone(), smooth_written.clone()],
            vec![smooth_written.clone(), stepping_left_out.clone()],
        ] {
            assert!(stepping_written_edges(&drivers, &found, &configured).is_empty());
        }
    }

    #[test]
    fn a_driver_without_models_fails() {
        println!("written edges: a driver without a model folder is refused");
        let build = std::env::temp_dir().join(format!("guts-criterion-empty-{}", std::process::id()));
        std::fs::create_dir_all(&build).unwrap();
        let facts = crate::models::tests::facts();
        let released = crate::models::Released::of(&Config::embedded().unwrap().disable.criteria()).unwrap();
        let corners = Expected::corners_of(&Config::embedded().unwrap());
        let expected = Expected { process: "tt".into(), facts, released, corners };
        let driver = Cell {
            name: "sky130_fd_sc_hd__ebufn_2".into(),
            area: 0.0,
            dont_use: false,
            notes: Vec::new(),
            pg_pins: Vec::new(),
            pins: Vec::new(),
        };
        let result = written_edges(&build, &driver, &expected);
        println!("  {:#}", result.as_ref().unwrap_err());
        assert!(result.is_err());
        let _ = std::fs::remove_dir_all(&build);
    }
}
