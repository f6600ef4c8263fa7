// Disable criterion study

use super::kit_disable::{median, relative_error};
use crate::condition::Condition;
use crate::config::Config;
use crate::liberty::{read, Cell, TimingType};
use crate::plan::arcs::{plan_cell, Arc, BenchKind, States};
use crate::plan::{Netlist, Shipped, Testbench};
use crate::simulate::Simulator;
use anyhow::{bail, ensure, Context, Result};
use std::fmt::Write as _;
use std::path::Path;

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

/// Disable values of one study cell: for each shipped slew, the 0 to Z and 1 to Z delays in ns for
/// each candidate, and the shipped tables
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
}

impl CellStudy {
    /// Pairs of measured and shipped values of one candidate, every shipped entry, with the edges
    /// read as named or swapped
    pub fn pairs(&self, candidate: usize, swapped: bool) -> Vec<(f64, f64)> {
        let mut pairs = Vec::new();
        for (slew, by_candidate) in self.delays.iter().enumerate() {
            let (zero, one) = by_candidate[candidate];
            let (rise, fall) = if swapped { (one, zero) } else { (zero, one) };
            for &shipped in &self.shipped_rise[slew] {
                pairs.push((rise, shipped));
            }
            for &shipped in &self.shipped_fall[slew] {
                pairs.push((fall, shipped));
            }
        }
        pairs
    }
}

/// Median error of each candidate over every study cell, the edges as named and swapped
pub fn medians(studies: &[CellStudy], candidates: &[f64], swapped: bool) -> Result<Vec<f64>> {
    (0..candidates.len())
        .map(|candidate| {
            let pairs: Vec<(f64, f64)> = studies.iter().flat_map(|study| study.pairs(candidate, swapped)).collect();
            median_error(&pairs)
        })
        .collect()
}

/// Index of the least value, the first of equal ones
pub fn least(values: &[f64]) -> Result<usize> {
    ensure!(!values.is_empty(), "no candidate to choose from");
    let mut best = 0;
    for (index, value) in values.iter().enumerate() {
        ensure!(value.is_finite(), "candidate {index} has no finite median");
        if *value < values[best] {
            best = index;
        }
    }
    Ok(best)
}

/// Refuse a study that cannot choose: fewer than two candidates, a candidate twice, or a configured
/// fraction that is not a candidate. Returns the index of the configured fraction.
pub fn configured_candidate(candidates: &[f64], fraction: f64) -> Result<usize> {
    ensure!(
        candidates.len() >= 2,
        "disable.candidates lists {} fractions, and the study needs two or more to choose from",
        candidates.len()
    );
    for (index, candidate) in candidates.iter().enumerate() {
        ensure!(!candidates[..index].contains(candidate), "disable.candidates lists {candidate} twice");
    }
    candidates
        .iter()
        .position(|candidate| *candidate == fraction)
        .with_context(|| format!("disable.fraction {fraction} is not among disable.candidates"))
}

/// Judge the configured fraction, which must have the least median of the candidates. Of equal
/// medians the earlier candidate counts as the least.
pub fn judge(candidates: &[f64], medians: &[f64], fraction: f64) -> Result<usize> {
    let configured = configured_candidate(candidates, fraction)?;
    ensure!(medians.len() == candidates.len(), "{} medians for {} candidates", medians.len(), candidates.len());
    let chosen = least(medians)?;
    ensure!(
        chosen == configured,
        "the configured fraction {fraction} has a median of {:.1} %, but {} has the least, {:.1} %",
        100.0 * medians[configured],
        candidates[chosen],
        100.0 * medians[chosen]
    );
    Ok(configured)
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

/// `guts check disable-criterion`: runs the disable testbench of each study cell at the shipped
/// slews and the nominal supply and temperature with every candidate criterion, takes the median
/// error of each against the shipped disable tables, and fails unless the configured fraction is
/// the candidate with the least median
pub fn run(config: Config, jobs: usize, build: &Path) -> Result<()> {
    // read the study cells' shipped groups
    let shipped = Shipped::read(&config)?;
    let names: Vec<&str> =
        config.disable.study_cells.iter().chain(&config.disable.report_cells).map(String::as_str).collect();
    let (header, cells) = read::read_file(&shipped.kit.liberty(&config.reference_corner), &names)?;
    let candidates = config.disable.candidates.clone();

    // refuse a study that cannot choose
    configured_candidate(&candidates, config.disable.fraction)
        .map_err(|error| anyhow::anyhow!("guts check disable-criterion: {error}"))?;

    // plan one testbench a cell
    let mut testbenches = Vec::new();
    let mut arcs = Vec::new();
    for cell in &cells {
        let plan = plan_cell(cell, &header, config.disable.fraction)?;
        let mut arc = disable_arc(&plan.arcs, &cell.name)?;
        arc.criteria = candidates.clone();
        let settle = config.settle.get(&cell.name).with_context(|| format!("settle.{}: no estimate", cell.name))?;
        let conditions: Vec<Condition> = arc
            .slews
            .iter()
            .map(|&slew| Condition {
                supply: header.nom_voltage,
                temperature: header.nom_temperature,
                slew,
                load: arc.loads[0],
            })
            .collect();
        testbenches.push(Testbench::Arc {
            cell: cell.name.clone(),
            inputs: plan.inputs.clone(),
            arc: arc.clone(),
            netlist: Netlist::Kit,
            conditions,
            settle: settle.clone(),
        });
        arcs.push((cell, arc));
    }

    // simulate every slew
    let simulator = Simulator::open(&shipped.kit, &shipped.header, &shipped.process, build, jobs)?;
    let answers = simulator.run(&testbenches, "check disable-criterion")?;

    // keep the slowest state of each value
    let mut studies = Vec::new();
    for ((cell, arc), answers) in arcs.iter().zip(answers) {
        ensure!(
            answers.len() == arc.slews.len() * arc.states.len(),
            "{} gave {} disable runs for {} slews of {} states",
            cell.name,
            answers.len(),
            arc.slews.len(),
            arc.states.len()
        );
        let mut delays = Vec::new();
        for chunk in answers.chunks(arc.states.len()) {
            let mut runs = Vec::new();
            for (answer, states) in chunk.iter().zip(&arc.states) {
                let values =
                    answer.as_ref().map_err(|error| anyhow::anyhow!("{} disable run failed: {error}", cell.name))?;
                let States::Disable { high, .. } = states else { bail!("{} disable arc with other states", cell.name) };
                runs.push((*high, values.as_slice()));
            }
            delays.push(slowest_states(candidates.len(), &runs).with_context(|| cell.name.clone())?);
        }
        let (shipped_rise, shipped_fall) = shipped_tables(cell, arc, header.time_unit_ns)?;
        studies.push(CellStudy {
            cell: cell.name.clone(),
            slews: arc.slews.clone(),
            delays,
            shipped_rise,
            shipped_fall,
        });
    }

    // take the medians of the study cells, which alone choose
    let chosen_by: Vec<CellStudy> =
        studies.iter().filter(|study| config.disable.study_cells.contains(&study.cell)).cloned().collect();
    ensure!(!chosen_by.is_empty(), "disable.study_cells names no cell that was studied");
    let named = medians(&chosen_by, &candidates, false)?;
    let swapped = medians(&chosen_by, &candidates, true)?;
    let mut per_cell = Vec::new();
    for study in &studies {
        per_cell.push(medians(std::slice::from_ref(study), &candidates, false)?);
    }

    // print the table
    let mut text = String::new();
    let cells_header: Vec<String> = studies
        .iter()
        .map(|study| {
            let reported = !config.disable.study_cells.contains(&study.cell);
            format!("{}{}", study.cell, if reported { " (reported only)" } else { "" })
        })
        .collect();
    writeln!(
        text,
        "| criterion | median, study cells | {} | median with the edges swapped |",
        cells_header.join(" | ")
    )?;
    writeln!(text, "|---|---|{}---|", "---|".repeat(studies.len()))?;
    for (k, candidate) in candidates.iter().enumerate() {
        let cells: Vec<String> = per_cell.iter().map(|medians| format!("{:.1} %", 100.0 * medians[k])).collect();
        writeln!(
            text,
            "| {:.0} % | {:.1} % | {} | {:.1} % |",
            100.0 * candidate,
            100.0 * named[k],
            cells.join(" | "),
            100.0 * swapped[k]
        )?;
    }
    for study in &studies {
        writeln!(
            text,
            "\n{} at {} V and {} C, delays in ps (0 to Z, 1 to Z) by slew:\n",
            study.cell, header.nom_voltage, header.nom_temperature
        )?;
        writeln!(
            text,
            "| slew (ns) | {} | shipped |",
            candidates.iter().map(|c| format!("{:.0} %", 100.0 * c)).collect::<Vec<_>>().join(" | ")
        )?;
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
    }
    print!("{text}");
    let folder = build.join("report");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join("disable_criterion.md"), &text)?;

    // judge the configured fraction
    let chosen = judge(&candidates, &named, config.disable.fraction)
        .map_err(|error| anyhow::anyhow!("guts check disable-criterion: {error}"))?;
    eprintln!(
        "guts check disable-criterion: the configured fraction {} has the least median error of {} candidates, {:.1} %",
        config.disable.fraction,
        candidates.len(),
        100.0 * named[chosen]
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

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
    fn least_candidate_in_either_order() {
        println!("least median: the first of equal ones, unequal values in both orders");
        assert_eq!(least(&[0.3, 0.2, 0.4]).unwrap(), 1);
        assert_eq!(least(&[0.4, 0.2, 0.3]).unwrap(), 1);
        assert_eq!(least(&[0.2, 0.3]).unwrap(), 0);
        assert_eq!(least(&[0.3, 0.2]).unwrap(), 1);
        assert_eq!(least(&[0.2, 0.2]).unwrap(), 0);
        assert!(least(&[]).is_err());
        assert!(least(&[0.1, f64::NAN]).is_err());
    }

    #[test]
    fn pairs_follow_the_edge_names() {
        println!("study pairs: 0 to Z against cell_rise, 1 to Z against cell_fall, and swapped");
        let study = CellStudy {
            cell: "c".into(),
            slews: vec![0.01],
            delays: vec![vec![(0.030, -0.010)]],
            shipped_rise: vec![vec![0.031, 0.032]],
            shipped_fall: vec![vec![-0.011]],
        };
        assert_eq!(study.pairs(0, false), [(0.030, 0.031), (0.030, 0.032), (-0.010, -0.011)]);
        assert_eq!(study.pairs(0, true), [(-0.010, 0.031), (-0.010, 0.032), (0.030, -0.011)]);
        let named = medians(std::slice::from_ref(&study), &[0.05], false).unwrap()[0];
        let swapped = medians(std::slice::from_ref(&study), &[0.05], true).unwrap()[0];
        assert!(named < 0.1 && swapped > 1.0, "named {named}, swapped {swapped}");
    }

    #[test]
    fn the_configured_fraction_must_have_the_least_median() {
        println!("criterion judgement: least, not least, just past a tie, both orders");
        let candidates = [0.02, 0.05];
        assert_eq!(judge(&candidates, &[0.30, 0.20], 0.05).unwrap(), 1);
        assert_eq!(judge(&candidates, &[0.20, 0.30], 0.02).unwrap(), 0);
        let result = judge(&candidates, &[0.20, 0.30], 0.05);
        println!("  {}", result.as_ref().unwrap_err());
        assert!(result.is_err());
        assert!(judge(&candidates, &[0.30, 0.20], 0.02).is_err());

        // just past the least either way
        assert_eq!(judge(&candidates, &[0.2000001, 0.20], 0.05).unwrap(), 1);
        assert!(judge(&candidates, &[0.1999999, 0.20], 0.05).is_err());

        // a tie goes to the earlier candidate
        let result = judge(&candidates, &[0.20, 0.20], 0.05);
        println!("  tie: {}", result.as_ref().unwrap_err());
        assert!(result.unwrap_err().to_string().contains("but 0.02 has the least"));
        assert_eq!(judge(&candidates, &[0.20, 0.20], 0.02).unwrap(), 0);
        assert_eq!(judge(&[0.01, 0.02, 0.05], &[0.30, 0.20, 0.20], 0.02).unwrap(), 1);
    }

    #[test]
    fn a_study_that_cannot_choose_is_refused() {
        println!(
            "criterion judgement: one candidate, none, a fraction not among them, a candidate twice, no finite median"
        );
        for (candidates, medians, fraction) in [
            (vec![0.05], vec![0.20], 0.05),
            (vec![], vec![], 0.05),
            (vec![0.02, 0.05], vec![0.30, 0.20], 0.1),
            (vec![0.05, 0.05], vec![0.20, 0.20], 0.05),
            (vec![0.02, 0.05], vec![f64::NAN, 0.20], 0.05),
            (vec![0.02, 0.05], vec![0.30, f64::NAN], 0.05),
            (vec![0.02, 0.05], vec![0.30], 0.05),
        ] {
            let result = judge(&candidates, &medians, fraction);
            println!("  {candidates:?} {medians:?} {fraction}: {}", result.as_ref().unwrap_err());
            assert!(result.is_err());
        }
        assert!(configured_candidate(&[0.05], 0.05).is_err());
        assert_eq!(configured_candidate(&[0.02, 0.05], 0.05).unwrap(), 1);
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
}
