// Liberty cells from the models

use super::tables::refine;
use super::write::{self, Corner};
use super::{Cell, Direction, DriverWaveform, Header, Pin, Table, TimingGroup, TimingSense, TimingType};
use crate::bound::Bound;
use crate::config::{self, Config};
use crate::kit::{self, Kit};
use crate::models::{CellModels, Expected, Facts, KitCell, Released, FACT_TOLERANCE};
use crate::target::{Edge, Quantity};
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Limits of the table refinement
#[derive(Debug, Clone, Copy)]
pub struct Refinement {
    /// Bound between a cell centre and the model, in ns
    pub centre: Bound,
    pub max_points: usize,
}

/// Liberty cell of one corner from a cell's shipped group and its models,
/// and the output edges left out because their models miss the write rule.
/// A cell with an edge left out is marked dont_use and names the edge in a
/// note, and a cell with no arc left is not written.
pub fn cell(
    header: &Header,
    corner: &config::Corner,
    shipped: &Cell,
    models: &CellModels,
    area: f64,
    refinement: Refinement,
) -> Result<(Option<Cell>, Vec<String>)> {
    // read the units and capacitances
    let name = &shipped.name;
    let (time_unit, cap_unit) = (header.time_unit_ns, header.cap_unit_pf);
    let capacitance = models.capacitance(&corner.name)?;
    ensure!(models.summary.cell == *name, "the models of {} were offered for {name}", models.summary.cell);

    // build each shipped pin
    let mut misses = Vec::new();
    let mut notes = Vec::new();
    let mut pins = Vec::new();
    for source in &shipped.pins {
        let mut pin = Pin {
            name: source.name.clone(),
            direction: source.direction,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            function: source.function.clone(),
            three_state: source.three_state.clone(),
            max_transition: None,
            max_capacitance: None,
            related_power_pin: source.related_power_pin.clone(),
            related_ground_pin: source.related_ground_pin.clone(),
            timing: Vec::new(),
            power_index_2: None,
        };

        // fill the measured capacitance
        if let Some(measured) = capacitance.get(&source.name) {
            pin.capacitance = Some(measured.largest_state() / cap_unit);
            if source.direction == Direction::Input {
                pin.rise_capacitance = Some(measured.rising_ramp() / cap_unit);
                pin.fall_capacitance = Some(measured.falling_ramp() / cap_unit);
            }
        }

        // require it on inputs
        if source.direction == Direction::Input {
            ensure!(pin.capacitance.is_some(), "{name} input {} has no measured capacitance", source.name);
        }

        // take the Z capacitance
        let z = models.z_capacitance(&corner.name, &source.name)?;
        ensure!(
            source.three_state.is_none() || z > 0.0,
            "{name} pin {} is a tri-state output, but its models give it no Z capacitance",
            source.name
        );

        // build each timing group
        for arc in models.summary.arcs.iter().filter(|arc| arc.pin == source.name) {
            let timing_type = TimingType::from_liberty(&arc.timing_type)
                .with_context(|| format!("{name} arc {} has timing type {}", arc.arc, arc.timing_type))?;
            let timing_sense = TimingSense::from_liberty(&arc.timing_sense)
                .with_context(|| format!("{name} arc {} has timing sense {}", arc.arc, arc.timing_sense))?;
            ensure!(
                source.timing.iter().any(|group| group.related_pin == arc.related_pin
                    && group.timing_type == timing_type
                    && group.timing_sense == timing_sense),
                "the models of {name} hold arc {}, which the shipped cell lacks",
                arc.arc
            );

            // leave out each missed edge
            let mut written_edges = Vec::new();
            for edge in [Edge::Rise, Edge::Fall] {
                match arc.edge_ratio(edge) {
                    Some(ratio) if !arc.edge_written(edge) => {
                        let error = format!("worst error {} times the write bound", miss_figure(ratio));
                        misses.push(format!("{name} {}/{} {error}", arc.arc, edge.name()));
                        notes.push(format!("Left out: {} {} edge, {error}", arc.arc, edge.name()));
                    }
                    Some(_) => written_edges.push(edge),
                    None => {}
                }
            }
            if written_edges.is_empty() {
                continue;
            }

            // refine the tables of the written edges
            let mut group = BTreeMap::new();
            let index_1: Vec<f64> = arc.slews.iter().map(|slew| slew / time_unit).collect();
            let index_2: Vec<f64> = arc.index(z).iter().map(|index| index / cap_unit).collect();
            for ((edge, quantity), query) in arc.target_list().iter().zip(models.queries(arc, z)?) {
                if !written_edges.contains(edge) {
                    continue;
                }
                let evaluate = |slew: f64, index: f64| -> Result<f64> {
                    Ok(query.at_total(corner.voltage, corner.temperature, slew * time_unit, index * cap_unit)?
                        / time_unit)
                };
                let centre =
                    Bound { relative: refinement.centre.relative, absolute: refinement.centre.absolute / time_unit };
                let refined = refine(index_1.clone(), index_2.clone(), &evaluate, centre, refinement.max_points, "del")
                    .with_context(|| format!("{name} {}_{}_{}", arc.arc, edge.name(), quantity.name()))?;
                group.insert(quantity.table(*edge).to_string(), refined);
            }

            // A released output has no slew, so the disable transitions are scalar zero, as in the
            // shipped groups.
            if timing_type == TimingType::ThreeStateDisable {
                for edge in &written_edges {
                    group.insert(Quantity::Slew.table(*edge).to_string(), Table::scalar(0.0));
                }
            }

            // limit the load
            pin.max_capacitance = group
                .values()
                .filter_map(|table: &Table| table.index_2.last().copied())
                .reduce(f64::min)
                .or(pin.max_capacitance);
            pin.timing.push(TimingGroup {
                related_pin: arc.related_pin.clone(),
                timing_type,
                timing_sense,
                when: arc.when.clone(),
                tables: group,
            });
        }

        // limit the input slew
        if source.direction == Direction::Input {
            pin.max_transition = models
                .summary
                .arcs
                .iter()
                .filter(|arc| arc.related_pin == source.name)
                .filter_map(|arc| arc.slews.last())
                .map(|slew| slew / time_unit)
                .reduce(f64::min);
        }
        pins.push(pin);
    }

    // drop a cell without arcs
    if pins.iter().all(|pin| pin.timing.is_empty()) {
        misses.push(format!("{name} has no arc within the write bound and is left out"));
        return Ok((None, misses));
    }

    // mark a cell with arcs left out
    for arc in &models.summary.not_built {
        notes.push(format!("Left out: {}, {}", arc.arc, arc.reason));
    }
    let cell =
        Cell { name: name.clone(), area, dont_use: !notes.is_empty(), notes, pg_pins: shipped.pg_pins.clone(), pins };
    Ok((Some(cell), misses))
}

/// Slew over the time of the full swing of a driver waveform, which must be one straight ramp at
/// every slew, because the models record the input edge as this one number
pub fn ramp_factor(waveform: &DriverWaveform) -> Result<f64> {
    // check the voltages
    let (first, last) = (waveform.voltages.first().copied(), waveform.voltages.last().copied());
    let (Some(low), Some(high)) = (first, last) else { bail!("the driver waveform has no voltages") };
    ensure!(high > low, "the driver waveform's voltages do not rise");
    ensure!(waveform.times.len() == waveform.slews.len(), "the driver waveform's rows do not match its slews");

    // take each row's factor
    let mut factors = Vec::new();
    for (slew, times) in waveform.slews.iter().zip(&waveform.times) {
        ensure!(times.len() == waveform.voltages.len(), "a driver waveform row does not match its voltages");
        let swing = times[times.len() - 1] - times[0];
        ensure!(*slew > 0.0 && swing > 0.0, "the driver waveform at slew {slew} does not rise");
        for (time, voltage) in times.iter().zip(&waveform.voltages) {
            let straight = (voltage - low) / (high - low) * swing;
            ensure!(
                ((time - times[0]) - straight).abs() <= FACT_TOLERANCE * swing,
                "the driver waveform at slew {slew} is not a straight ramp: it reaches {voltage} at {time}, not {}",
                times[0] + straight
            );
        }
        factors.push(slew / swing);
    }

    // require one factor
    let mean = factors.iter().sum::<f64>() / factors.len() as f64;
    for (slew, factor) in waveform.slews.iter().zip(&factors) {
        ensure!(
            (factor - mean).abs() <= FACT_TOLERANCE * mean,
            "the driver waveform's ramp factor is {factor} at slew {slew}, against {mean} over every slew"
        );
    }
    ensure!(mean.is_finite(), "the driver waveform has no slew");
    Ok(mean)
}

/// Measurement facts of a header, as the models record them
pub fn facts(header: &Header) -> Result<Facts> {
    let waveform = header.driver_waveform.as_ref().context("the header has no normalized_driver_waveform")?;
    let thresholds = &header.thresholds;
    Ok(Facts {
        input_threshold_pct_rise: thresholds.input_rise,
        input_threshold_pct_fall: thresholds.input_fall,
        output_threshold_pct_rise: thresholds.output_rise,
        output_threshold_pct_fall: thresholds.output_fall,
        slew_lower_threshold_pct_rise: thresholds.slew_lower_rise,
        slew_upper_threshold_pct_rise: thresholds.slew_upper_rise,
        slew_lower_threshold_pct_fall: thresholds.slew_lower_fall,
        slew_upper_threshold_pct_fall: thresholds.slew_upper_fall,
        slew_derate_from_library: header.slew_derate,
        time_unit_ns: header.time_unit_ns,
        capacitive_load_unit_pf: header.cap_unit_pf,
        driver_ramp_factor: ramp_factor(waveform).context("normalized_driver_waveform")?,
    })
}

/// What models must have been measured under to be read with a header at a process, with the
/// configured disable criteria and at the configured corners
pub fn expected(header: &Header, process: &str, config: &Config) -> Result<Expected> {
    Ok(Expected {
        process: process.to_string(),
        facts: facts(header)?,
        released: Released::of(&config.disable.criteria())?,
        corners: Expected::corners_of(config),
    })
}

/// Pins of a shipped cell that its models are held against
pub fn kit_cell(shipped: &Cell) -> KitCell {
    let inputs = shipped.pins.iter().filter(|pin| pin.direction == Direction::Input).map(|pin| pin.name.clone());
    let outputs = shipped
        .pins
        .iter()
        .filter(|pin| matches!(pin.direction, Direction::Output | Direction::Inout))
        .map(|pin| (pin.name.clone(), pin.three_state.clone()));
    KitCell { name: shipped.name.clone(), inputs: inputs.collect(), outputs: outputs.collect() }
}

pub fn library_path(build: &Path, corner: &str) -> PathBuf {
    build.join("liberty").join(format!("guts__{corner}.lib"))
}

/// Write the library of every corner from the models of every configured
/// cell, and return the output edges left out
pub fn write_corners(
    config: &Config,
    kit: &Kit,
    header: &Header,
    shipped: &[&Cell],
    build: &Path,
    generated: &str,
) -> Result<Vec<String>> {
    // take the refinement limits
    let refinement = Refinement {
        centre: Bound::new(config.liberty.centre_relative, config.liberty.centre_absolute_ns)?,
        max_points: config.liberty.max_points,
    };

    // write each corner
    let mut misses = Vec::new();
    for corner in &config.corner {
        // build every cell
        let expected = expected(header, &corner.process, config)?;
        let mut cells = Vec::new();
        for source in shipped {
            let models = CellModels::open(build, &kit_cell(source), &expected)?;
            let area = kit::lef_area(&kit.lef(), &source.name)?;
            let (written, mut missed) = cell(header, corner, source, &models, area, refinement)?;
            cells.extend(written);
            misses.append(&mut missed);
        }

        // write the library
        let library = Corner {
            name: corner.name.clone(),
            process_name: corner.process.clone(),
            process: header.nom_process,
            voltage: corner.voltage,
            temperature: corner.temperature,
        };
        let text = write::write_library(header, &library, &cells, generated)?;
        let path = library_path(build, &corner.name);
        std::fs::create_dir_all(path.parent().unwrap())?;
        std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
    }

    // list each miss once
    misses.sort();
    misses.dedup();
    Ok(misses)
}

/// A miss ratio to two places, rounded up, so that an edge left out just past the bound never
/// reads 1.00
pub fn miss_figure(ratio: f64) -> String {
    format!("{:.2}", (ratio * 100.0 - 1e-9).ceil() / 100.0)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::condition::Condition;
    use crate::fit::arc::TargetReport;
    use crate::fit::{Basis, Bounds, Figures, Model, Range, Transform, KIND};
    use crate::liberty::read::read_file;
    use crate::measure::{PinCapacitance, StateCapacitance};
    use crate::models::{ArcSummary, CellSummary, CornerConditions, NotBuilt};
    use crate::target::TARGETS;

    const DATA_ARC: &str = "A_Y_combinational_positive_unate";
    const ENABLE_ARC: &str = "EN_B_Y_three_state_enable_negative_unate";
    const DISABLE_ARC: &str = "EN_B_Y_three_state_disable_positive_unate";

    fn figures(worst_ratio: f64) -> Figures {
        Figures {
            rows: 48,
            worst_ratio,
            worst_point: Condition { supply: 1.8, temperature: 25.0, slew: 0.01, load: 0.002 },
            rmse: 0.001,
            r_squared: 0.999,
            worst_relative: 0.01,
            worst_absolute: 0.001,
            histogram: vec![0; 12],
            worst_use_ratio: None,
        }
    }

    // Constant model of 0.2 ns over the sample range of the fixture's arcs.
    fn constant_model(arc: &str, edge: &str, quantity: &str) -> Model {
        let range = |min: f64, max: f64| Range { min, max };
        Model {
            generated: "fixture".to_string(),
            cell: "tbuf_demo".to_string(),
            arc: arc.to_string(),
            edge: edge.to_string(),
            quantity: quantity.to_string(),
            kind: KIND.to_string(),
            basis: Basis::Polynomial { degree: 0 },
            transform: Transform::Weighted,
            bounds: Bounds {
                vdd: range(1.6, 1.95),
                temp: range(-25.0, 100.0),
                ln_slew: range(0.01_f64.ln(), 0.9_f64.ln()),
                ln_load: range(0.002_f64.ln(), 0.09_f64.ln()),
            },
            values: range(0.1, 0.3),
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
            out_of_fold: figures(0.1),
            test: figures(0.1),
            selection: None,
        }
    }

    fn arc(name: &str, related_pin: &str, timing_type: &str, timing_sense: &str, worst: [f64; 4]) -> ArcSummary {
        let targets = crate::target::targets(timing_type)
            .iter()
            .zip(worst)
            .map(|((edge, quantity), ratio)| TargetReport {
                target: format!("{name}_{}_{}", edge.name(), quantity.name()),
                kind: "mlr".to_string(),
                basis: "polynomial degree 0".to_string(),
                terms: 1,
                transform: "value weighted by its bound".to_string(),
                out_of_fold: figures(ratio),
                test: figures(ratio / 2.0),
                selection: figures(ratio / 2.0),
                worst_ratio: ratio,
                admitted: ratio <= 1.0,
                use_ratio: Some(ratio * 0.6),
                use_bound: Bound::new(0.05, 0.002).unwrap(),
                families: Vec::new(),
                tried: Vec::new(),
            })
            .collect();
        ArcSummary {
            arc: name.to_string(),
            related_pin: related_pin.to_string(),
            pin: "Y".to_string(),
            timing_type: timing_type.to_string(),
            timing_sense: timing_sense.to_string(),
            when: None,
            supply: Range { min: 1.6, max: 1.95 },
            temperature: Range { min: -25.0, max: 100.0 },
            slews: vec![0.01, 0.9],
            loads: vec![0.002, 0.02, 0.09],
            admitted: worst.iter().all(|&ratio| ratio <= 1.0),
            targets,
            released: None,
        }
    }

    // Models of tbuf_demo in small.lib with the given worst ratios of the enable arc.
    fn models(folder: &Path, enable: [f64; 4]) -> CellModels {
        // write the model files
        for name in [DATA_ARC, ENABLE_ARC] {
            for (edge, quantity) in TARGETS {
                let path = folder.join("tbuf_demo").join(format!("{name}_{}_{}.json", edge.name(), quantity.name()));
                std::fs::create_dir_all(path.parent().unwrap()).unwrap();
                constant_model(name, edge.name(), quantity.name()).write(&path).unwrap();
            }
        }

        // summarise the two arcs
        let pin = |mean: f64, inputs: &[(&str, bool)]| PinCapacitance {
            states: vec![StateCapacitance {
                inputs: inputs.iter().map(|(name, level)| (name.to_string(), *level)).collect(),
                rising_ramp: mean,
                falling_ramp: mean,
            }],
        };
        let capacitance = [
            ("A", pin(0.002, &[("EN_B", false)])),
            ("EN_B", pin(0.003, &[("A", false)])),
            ("Y", pin(0.001, &[("A", false), ("EN_B", true)])),
        ]
        .into_iter()
        .map(|(name, value)| (name.to_string(), value))
        .collect();
        let typical = CornerConditions { process: "tt".to_string(), supply: 1.8, temperature: 25.0 };
        let mut summary = CellSummary {
            generated: "fixture".to_string(),
            cell: "tbuf_demo".to_string(),
            process: expected().process,
            facts: expected().facts,
            conditions: [("tt_025C_1v80".to_string(), typical)].into_iter().collect(),
            capacitance: [("tt_025C_1v80".to_string(), capacitance)].into_iter().collect(),
            arcs: vec![
                arc(DATA_ARC, "A", "combinational", "positive_unate", [0.4, 0.5, 0.6, 0.7]),
                arc(ENABLE_ARC, "EN_B", "three_state_enable", "negative_unate", enable),
            ],
            not_built: Vec::new(),
            sha256: BTreeMap::new(),
        };
        summary.record_digests(folder).unwrap();
        CellModels::from_summary(folder.to_path_buf(), summary, &kit_cell(&tbuf_demo()), &expected()).unwrap()
    }

    // tbuf_demo as small.lib ships it.
    fn tbuf_demo() -> Cell {
        let small = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/small.lib");
        read_file(&small, &["tbuf_demo"]).unwrap().1.remove(0)
    }

    // Facts of a header with the thresholds of the kit and a straight ramp.
    fn expected() -> Expected {
        let mut header = straight_header();
        header.thresholds = crate::liberty::Thresholds {
            input_rise: 50.0,
            input_fall: 50.0,
            output_rise: 50.0,
            output_fall: 50.0,
            slew_lower_rise: 20.0,
            slew_upper_rise: 80.0,
            slew_lower_fall: 20.0,
            slew_upper_fall: 80.0,
        };
        super::expected(&header, "tt", &crate::config::Config::embedded().unwrap()).unwrap()
    }

    // The header of small.lib, its driver waveform made a straight ramp of slew over 0.6.
    fn straight_header() -> Header {
        let small = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/small.lib");
        let (mut header, _) = read_file(&small, &[]).unwrap();
        let waveform = header.driver_waveform.as_mut().unwrap();
        waveform.times = waveform.slews.iter().map(|slew| vec![0.0, 0.5 * slew / 0.6, slew / 0.6]).collect();
        header
    }

    #[test]
    fn left_out_arcs_mark_the_cell() {
        // read the fixture
        let small = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/small.lib");
        let (header, shipped) = read_file(&small, &["tbuf_demo"]).unwrap();
        let corner = config::Corner {
            name: "tt_025C_1v80".to_string(),
            process: "tt".to_string(),
            voltage: 1.8,
            temperature: 25.0,
        };
        let refinement = Refinement { centre: Bound::new(0.01, 0.0005).unwrap(), max_points: 20 };
        let folder = std::env::temp_dir().join(format!("guts-build-{}", std::process::id()));

        // build the cell from complete and incomplete models
        let complete = cell(&header, &corner, &shipped[0], &models(&folder, [0.5, 0.6, 0.7, 0.8]), 4.25, refinement);
        let incomplete =
            cell(&header, &corner, &shipped[0], &models(&folder, [0.5, 1.08, 0.9, 1.02]), 4.25, refinement);
        let one_edge = cell(&header, &corner, &shipped[0], &models(&folder, [0.5, 1.08, 0.9, 0.8]), 4.25, refinement);
        let mut unbuilt = models(&folder, [0.5, 0.6, 0.7, 0.8]);
        unbuilt
            .summary
            .not_built
            .push(NotBuilt { arc: "EN_B_Y_three_state_disable".into(), reason: "not built yet".into() });
        let without_disable = cell(&header, &corner, &shipped[0], &unbuilt, 4.25, refinement);
        let mut released = models(&folder, [0.5, 0.6, 0.7, 0.8]);
        for (edge, quantity) in crate::target::DISABLE_TARGETS {
            let path = folder.join("tbuf_demo").join(format!("{DISABLE_ARC}_{}_{}.json", edge.name(), quantity.name()));
            constant_model(DISABLE_ARC, edge.name(), quantity.name()).write(&path).unwrap();
        }
        released.summary.arcs.push(arc(DISABLE_ARC, "EN_B", "three_state_disable", "positive_unate", [0.5; 4]));
        released.summary.record_digests(&folder).unwrap();
        let with_disable = cell(&header, &corner, &shipped[0], &released, 4.25, refinement);
        std::fs::remove_dir_all(&folder).unwrap();

        println!("build: every arc written leaves the cell unmarked");
        let (written, misses) = complete.unwrap();
        let written = written.expect("the cell is written");
        assert!(misses.is_empty(), "{misses:?}");
        assert!(!written.dont_use && written.notes.is_empty());
        assert_eq!(written.pin("Y").unwrap().timing.len(), 2);

        println!("build: an enable arc past the write bound on both edges marks the cell and names each edge");
        let (marked, misses) = incomplete.unwrap();
        let marked = marked.expect("the cell is written");
        assert_eq!(
            misses,
            [
                format!("tbuf_demo {ENABLE_ARC}/rise worst error 1.08 times the write bound"),
                format!("tbuf_demo {ENABLE_ARC}/fall worst error 1.02 times the write bound"),
            ]
        );
        assert!(marked.dont_use);
        assert_eq!(
            marked.notes,
            [
                format!("Left out: {ENABLE_ARC} rise edge, worst error 1.08 times the write bound"),
                format!("Left out: {ENABLE_ARC} fall edge, worst error 1.02 times the write bound"),
            ]
        );
        let groups = &marked.pin("Y").unwrap().timing;
        assert_eq!((groups.len(), groups[0].related_pin.as_str()), (1, "A"));

        println!("build: an enable arc that misses on its rise edge keeps its fall tables");
        let (marked, misses) = one_edge.unwrap();
        let marked = marked.expect("the cell is written");
        assert_eq!(misses, [format!("tbuf_demo {ENABLE_ARC}/rise worst error 1.08 times the write bound")]);
        assert!(marked.dont_use);
        let group = marked
            .pin("Y")
            .unwrap()
            .timing
            .iter()
            .find(|group| group.timing_type == TimingType::ThreeStateEnable)
            .expect("the enable group keeps its fall edge");
        let names: Vec<&str> = group.tables.keys().map(String::as_str).collect();
        assert_eq!(names, ["cell_fall", "fall_transition"]);

        println!("build: a disable arc has its delay tables and scalar zero transitions");
        let (released, misses) = with_disable.unwrap();
        let released = released.expect("the cell is written");
        assert!(misses.is_empty() && !released.dont_use, "{misses:?}");
        let group = released
            .pin("Y")
            .unwrap()
            .timing
            .iter()
            .find(|group| group.timing_type == TimingType::ThreeStateDisable)
            .expect("a disable group");
        let names: Vec<&str> = group.tables.keys().map(String::as_str).collect();
        assert_eq!(names, ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]);
        for name in ["cell_rise", "cell_fall"] {
            let table = &group.tables[name];
            assert!(table.index_1.len() >= 2 && table.index_2.len() >= 2, "{name} is a full table");
            assert!(table.values.iter().flatten().all(|value| (value - 0.2).abs() < 1e-9), "{name} holds the model");
        }
        for name in ["rise_transition", "fall_transition"] {
            let table = &group.tables[name];
            assert!(table.index_1.is_empty() && table.index_2.is_empty(), "{name} is scalar");
            assert_eq!(table.values, [[0.0]], "{name} is zero");
        }

        println!("build: an arc that guts does not build yet marks the cell too, and is no miss");
        let (marked, misses) = without_disable.unwrap();
        let marked = marked.expect("the cell is written");
        assert!(misses.is_empty() && marked.dont_use);
        assert_eq!(marked.notes, ["Left out: EN_B_Y_three_state_disable, not built yet"]);
    }

    #[test]
    fn a_miss_figure_is_rounded_up() {
        println!("misses: a ratio just past the bound reads 1.01, and a two-place ratio reads as itself");
        for (ratio, figure) in [(1.004, "1.01"), (1.0000001, "1.01"), (2.85, "2.85"), (1.1, "1.10"), (2.851, "2.86")] {
            println!("  {ratio} -> {}", miss_figure(ratio));
            assert_eq!(miss_figure(ratio), figure, "{ratio}");
        }
    }

    #[test]
    fn a_tristate_output_whose_models_give_no_z_is_refused() {
        println!("build: a shipped tri-state output is refused where its models give it no Z capacitance");
        let small = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/small.lib");
        let (header, shipped) = read_file(&small, &["tbuf_demo"]).unwrap();
        let corner =
            config::Corner { name: "tt_025C_1v80".into(), process: "tt".into(), voltage: 1.8, temperature: 25.0 };
        let refinement = Refinement { centre: Bound::new(0.01, 0.0005).unwrap(), max_points: 20 };
        let folder = std::env::temp_dir().join(format!("guts-build-z-{}", std::process::id()));

        // read the data arc against a kit cell that does not tri-state Y
        let mut summary = models(&folder, [0.5, 0.6, 0.7, 0.8]).summary;
        summary.arcs.retain(|arc| arc.timing_type == "combinational");
        summary.record_digests(&folder).unwrap();
        summary.capacitance.values_mut().for_each(|pins| {
            pins.remove("Y");
        });
        let mut plain = tbuf_demo();
        plain.pins.iter_mut().for_each(|pin| pin.three_state = None);
        let models = CellModels::from_summary(folder.clone(), summary.clone(), &kit_cell(&plain), &expected()).unwrap();
        assert_eq!(models.z_capacitance("tt_025C_1v80", "Y").unwrap(), 0.0);

        // build the shipped tri-state cell from them
        let result = cell(&header, &corner, &shipped[0], &models, 4.25, refinement);
        let error = format!("{:#}", result.err().expect("a cell without its Z capacitance was built"));
        println!("  {error}");
        assert!(error.contains("pin Y is a tri-state output, but its models give it no Z capacitance"), "{error}");
        assert!(CellModels::from_summary(folder.clone(), summary, &kit_cell(&tbuf_demo()), &expected()).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn facts_follow_each_fact_of_the_header() {
        println!("facts: a header that differs in one fact gives facts that differ in that fact alone");
        let base = straight_header();
        let recorded = facts(&base).unwrap();
        assert!((recorded.driver_ramp_factor - 0.6).abs() < 1e-12, "{}", recorded.driver_ramp_factor);
        assert!(recorded.differences(&facts(&base).unwrap()).is_empty());

        // change one fact at a time
        type Change = Box<dyn Fn(&mut Header)>;
        let changes: Vec<(&str, Change)> = vec![
            ("input_threshold_pct_rise", Box::new(|header| header.thresholds.input_rise = 50.0)),
            ("input_threshold_pct_fall", Box::new(|header| header.thresholds.input_fall = 50.0)),
            ("output_threshold_pct_rise", Box::new(|header| header.thresholds.output_rise = 50.0)),
            ("output_threshold_pct_fall", Box::new(|header| header.thresholds.output_fall = 50.0)),
            ("slew_lower_threshold_pct_rise", Box::new(|header| header.thresholds.slew_lower_rise = 20.0)),
            ("slew_upper_threshold_pct_rise", Box::new(|header| header.thresholds.slew_upper_rise = 80.0)),
            ("slew_lower_threshold_pct_fall", Box::new(|header| header.thresholds.slew_lower_fall = 10.0)),
            ("slew_upper_threshold_pct_fall", Box::new(|header| header.thresholds.slew_upper_fall = 90.0)),
            ("slew_derate_from_library", Box::new(|header| header.slew_derate = 1.0)),
            ("time_unit_ns", Box::new(|header| header.time_unit_ns = 0.001)),
            ("capacitive_load_unit_pf", Box::new(|header| header.cap_unit_pf = 0.001)),
            (
                "driver_ramp_factor",
                Box::new(|header| {
                    let waveform = header.driver_waveform.as_mut().unwrap();
                    waveform.times =
                        waveform.slews.iter().map(|slew| vec![0.0, 0.5 * slew / 0.8, slew / 0.8]).collect();
                }),
            ),
        ];
        for (name, change) in changes {
            let mut header = base.clone();
            change(&mut header);
            let differences = facts(&header).unwrap().differences(&recorded);
            println!("  {name}: {differences:?}");
            assert_eq!(differences.len(), 1, "{name}: {differences:?}");
            assert!(differences[0].starts_with(name), "{name}: {differences:?}");
        }
    }

    #[test]
    fn the_driver_waveform_must_be_one_straight_ramp() {
        println!("facts: a bent ramp, a ramp factor that moves with slew and a missing waveform are refused");
        // bend the ramp
        let small = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/small.lib");
        let (bent, _) = read_file(&small, &[]).unwrap();
        let error = format!("{:#}", facts(&bent).unwrap_err());
        println!("  bent: {error}");
        assert!(error.contains("is not a straight ramp"), "{error}");

        // move the factor with slew
        let mut moving = straight_header();
        moving.driver_waveform.as_mut().unwrap().times[1] = vec![0.0, 0.2, 0.4];
        let error = format!("{:#}", facts(&moving).unwrap_err());
        println!("  moving: {error}");
        assert!(error.contains("ramp factor is"), "{error}");

        // keep a ramp just within the tolerance
        let mut close = straight_header();
        let row = &mut close.driver_waveform.as_mut().unwrap().times[1];
        row[1] *= 1.0 + 0.5 * FACT_TOLERANCE;
        assert!(facts(&close).is_ok());
        let row = &mut close.driver_waveform.as_mut().unwrap().times[1];
        row[1] *= 1.0 + 4.0 * FACT_TOLERANCE;
        assert!(facts(&close).is_err());

        // drop the waveform
        let mut none = straight_header();
        none.driver_waveform = None;
        assert!(format!("{:#}", facts(&none).unwrap_err()).contains("no normalized_driver_waveform"));
    }
}
