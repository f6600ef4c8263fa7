// Check stage

pub mod compare;
pub mod continuity;
pub mod disable_criterion;
pub mod kit_disable;
pub mod pending;
pub mod tables;
pub mod unseen;
pub mod z_capacitance;

use crate::bound::Bound;
use crate::config::{Config, Corner};
use crate::function::Expr;
use crate::liberty::build::library_path;
use crate::liberty::{self, Cell, Header};
use crate::models::same_figure;
use anyhow::{bail, ensure, Context, Result};
use std::path::Path;

/// Use case 1 bound, to which the checks hold the models and tables
pub fn use_bound(config: &Config) -> Result<Bound> {
    Bound::new(config.fit.use_relative, config.fit.use_absolute_ns)
}

/// Header and cells of the written library of a corner, refused unless it was written for that
/// corner. `nom_process` is the kit's, which the writer copies.
pub fn written(build: &Path, corner: &Corner, nom_process: f64) -> Result<(Header, Vec<Cell>)> {
    let path = library_path(build, &corner.name);
    let (header, cells) = liberty::read::read_library(&path)?;
    written_for(&header, corner, nom_process).with_context(|| format!("{}", path.display()))?;
    Ok((header, cells))
}

/// Refuse a written header whose name, nominal conditions or default operating conditions are
/// not those of the corner, naming each difference
pub fn written_for(header: &Header, corner: &Corner, nom_process: f64) -> Result<()> {
    // find the default operating conditions
    let name = &corner.name;
    let library = format!("guts__{name}");
    ensure!(header.library_name == library, "the library is named {}, not {library}", header.library_name);
    let default = &header.default_operating_conditions;
    ensure!(default == name, "the default operating conditions are {default}, not corner {name}");
    let conditions = header
        .operating_conditions
        .iter()
        .find(|conditions| &conditions.name == default)
        .with_context(|| format!("no operating_conditions group is named {default}"))?;

    // compare each figure
    let figures = [
        ("nom_process", header.nom_process, nom_process),
        ("nom_voltage", header.nom_voltage, corner.voltage),
        ("nom_temperature", header.nom_temperature, corner.temperature),
        ("operating_conditions process", conditions.process, nom_process),
        ("operating_conditions voltage", conditions.voltage, corner.voltage),
        ("operating_conditions temperature", conditions.temperature, corner.temperature),
    ];
    let differences: Vec<String> = figures
        .iter()
        .filter(|(_, written, configured)| !same_figure(*written, *configured))
        .map(|(what, written, configured)| format!("{what} {written} against {configured}"))
        .collect();
    ensure!(
        differences.is_empty(),
        "the library was written for other conditions than corner {name} (process {}, {} V, {} C): {}",
        corner.process,
        corner.voltage,
        corner.temperature,
        differences.join(", ")
    );
    Ok(())
}

/// Level of the enable pin that turns a tri-state output off, read from the
/// written three_state function
pub fn off_state(cell: &Cell, output: &str) -> Result<(String, bool)> {
    // read the three_state function
    let pin = cell.pin(output).with_context(|| format!("{} has no pin {output}", cell.name))?;
    let text = pin.three_state.as_deref().with_context(|| format!("{} pin {output} is not tri-state", cell.name))?;
    let expression = Expr::parse(text)?;
    let variables = expression.variables();
    ensure!(variables.len() == 1, "{} pin {output}: three_state {text} must name one pin", cell.name);

    // find the off level
    let enable = variables.into_iter().next().unwrap();
    for level in [false, true] {
        if expression.eval(&|name: &str| (name == enable).then_some(level))? {
            return Ok((enable, level));
        }
    }
    bail!("{} pin {output}: three_state {text} never turns the driver off", cell.name)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::Direction;

    fn cell_with(three_state: &str) -> Cell {
        Cell {
            name: "c".into(),
            area: 1.0,
            dont_use: false,
            notes: Vec::new(),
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

    /// The typical corner as configured
    fn typical() -> Corner {
        Corner { name: "tt_025C_1v80".into(), process: "tt".into(), voltage: 1.8, temperature: 25.0 }
    }

    /// The hand-written tri-state library, written again by guts at a corner of that name
    fn rewritten(voltage: f64, temperature: f64) -> String {
        let case = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/tristate.lib");
        let (header, cells) = liberty::read::read_library(&case).unwrap();
        let corner = liberty::write::Corner {
            name: "tt_025C_1v80".into(),
            process_name: "tt".into(),
            process: 1.0,
            voltage,
            temperature,
        };
        liberty::write::write_library(&header, &corner, &cells, "fixture").unwrap()
    }

    #[test]
    fn a_library_written_at_other_conditions_than_its_corner_is_refused() {
        println!("written: guts__tt_025C_1v80.lib written at 1.60 V and 100 C is refused for the configured corner");
        let build = std::env::temp_dir().join(format!("guts-written-{}", std::process::id()));
        std::fs::create_dir_all(build.join("liberty")).unwrap();
        let path = library_path(&build, "tt_025C_1v80");

        // read the library of the corner as configured
        std::fs::write(&path, rewritten(1.8, 25.0)).unwrap();
        let (header, cells) = written(&build, &typical(), 1.0).unwrap();
        assert_eq!((header.nom_voltage, cells.len()), (1.8, 1));

        // refuse it written at 1.60 V and 100 C
        std::fs::write(&path, rewritten(1.6, 100.0)).unwrap();
        let error = format!("{:#}", written(&build, &typical(), 1.0).unwrap_err());
        println!("  {error}");
        for figure in [
            "nom_voltage 1.6 against 1.8",
            "nom_temperature 100 against 25",
            "operating_conditions voltage 1.6 against 1.8",
            "operating_conditions temperature 100 against 25",
        ] {
            assert!(error.contains(figure), "{figure}: {error}");
        }
        assert!(error.contains("other conditions than corner tt_025C_1v80 (process tt, 1.8 V, 25 C)"), "{error}");
        let hot = Corner { voltage: 1.6, temperature: 100.0, ..typical() };
        assert!(written(&build, &hot, 1.0).is_ok(), "the corner it was written for");

        // refuse a missing or garbled file
        std::fs::write(&path, rewritten(1.8, 25.0).replace("nom_voltage : 1.8000000000;", "nom_voltage : high;"))
            .unwrap();
        assert!(written(&build, &typical(), 1.0).is_err());
        std::fs::remove_file(&path).unwrap();
        assert!(written(&build, &typical(), 1.0).is_err());
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn each_nominal_and_default_figure_must_be_the_corners() {
        println!("written: each of the six figures just inside the tolerance is read, just past it refused");
        let (base, _) = liberty::read::read_library_str(&rewritten(1.8, 25.0)).unwrap();
        assert!(written_for(&base, &typical(), 1.0).is_ok());
        type Change = fn(&mut Header, f64);
        let changes: [(&str, f64, Change); 6] = [
            ("nom_process", 1.0, |header, step| header.nom_process += step),
            ("nom_voltage", 1.8, |header, step| header.nom_voltage -= step),
            ("nom_temperature", 25.0, |header, step| header.nom_temperature += step),
            ("operating_conditions process", 1.0, |header, step| header.operating_conditions[0].process -= step),
            ("operating_conditions voltage", 1.8, |header, step| header.operating_conditions[0].voltage += step),
            ("operating_conditions temperature", 25.0, |header, step| {
                header.operating_conditions[0].temperature -= step
            }),
        ];
        for (name, value, change) in changes {
            for (share, accepted) in [(0.5, true), (2.0, false)] {
                let mut header = base.clone();
                change(&mut header, share * crate::models::FACT_TOLERANCE * value);
                let result = written_for(&header, &typical(), 1.0);
                assert_eq!(result.is_ok(), accepted, "{name} moved by {share} tolerances");
                if !accepted {
                    let error = format!("{:#}", result.unwrap_err());
                    assert!(error.contains(&format!("{name} ")) && error.matches(" against ").count() == 1, "{error}");
                }
            }
        }

        // judge against another process figure
        let error = format!("{:#}", written_for(&base, &typical(), 0.9).unwrap_err());
        assert!(error.contains("nom_process 1 against 0.9, operating_conditions process 1 against 0.9"), "{error}");

        // name another corner or library
        let mut renamed = base.clone();
        renamed.default_operating_conditions = "tt_100C_1v80".into();
        renamed.operating_conditions[0].name = "tt_100C_1v80".into();
        let error = format!("{:#}", written_for(&renamed, &typical(), 1.0).unwrap_err());
        assert!(error.contains("default operating conditions are tt_100C_1v80, not corner tt_025C_1v80"), "{error}");
        let mut library = base.clone();
        library.library_name = "guts__tt_100C_1v80".into();
        assert!(format!("{:#}", written_for(&library, &typical(), 1.0).unwrap_err()).contains("is named"));
        let mut bare = base;
        bare.operating_conditions.clear();
        assert!(format!("{:#}", written_for(&bare, &typical(), 1.0).unwrap_err()).contains("no operating_conditions"));
    }

    #[test]
    fn off_state_from_three_state() {
        println!("driver-off level from three_state");
        assert_eq!(off_state(&cell_with("TE_B"), "Z").unwrap(), ("TE_B".to_string(), true));
        assert_eq!(off_state(&cell_with("!TE"), "Z").unwrap(), ("TE".to_string(), false));
        assert!(off_state(&cell_with("A&B"), "Z").is_err());
        assert!(off_state(&cell_with("TE_B &"), "Z").is_err());
    }
}
