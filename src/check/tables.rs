// Tri-state output tables against direct runs

use super::compare::{verdict, write_report, Comparison};
use super::{use_bound, written};
use crate::condition::Condition;
use crate::config::Config;
use crate::liberty::tables::{cell_centre, check_table, interpolate, sharpest_bend};
use crate::liberty::Table;
use crate::measure;
use crate::plan::arcs::Arc;
use crate::plan::load::external_load;
use crate::plan::{Netlist, Shipped, Testbench};
use crate::simulate::Simulator;
use crate::target::TARGETS;
use anyhow::{bail, ensure, Context, Result};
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

/// A timing group to check, with its points in library units
struct Group {
    cell: String,
    arc: Arc,
    tables: std::collections::BTreeMap<String, Table>,
    points: Vec<(String, f64, f64)>,
    time_unit: f64,
}

/// `guts check tables`. The written tables of every tri-state output are compared with direct
/// runs, with the index less the written Z capacitance placed outside the cell.
pub fn run(config: Config, jobs: usize, build: &Path) -> Result<()> {
    // open the kit and simulator
    let bound = use_bound(&config)?;
    let shipped = Shipped::read(&config)?;
    let simulator = Simulator::open(&shipped.kit, &shipped.header, build, jobs)?;

    // plan each tri-state timing group
    let mut groups = Vec::new();
    let mut testbenches = Vec::new();
    for corner in &config.corner {
        let (header, cells) = written(build, &corner.name)?;
        for cell in &cells {
            let Ok(plan) = shipped.plan(&cell.name) else {
                bail!("{} in the written Liberty is not in the configuration", cell.name)
            };
            let settle =
                config.settle.get(&cell.name).with_context(|| format!("no settle estimate for {}", cell.name))?;
            for pin in cell.pins.iter().filter(|pin| pin.three_state.is_some()) {
                let z =
                    pin.capacitance.with_context(|| format!("{} pin {} has no capacitance", cell.name, pin.name))?;
                for group in &pin.timing {
                    // find the shipped arc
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

                    // Gather the points of all four tables. Every point is compared on every table.
                    let mut points = Vec::new();
                    for (edge, quantity) in TARGETS {
                        let name = quantity.table(edge);
                        let table = group
                            .tables
                            .get(name)
                            .with_context(|| format!("{} {} has no {name}", cell.name, arc.key.name()))?;
                        for (what, slew, index) in table_points(table)? {
                            points.push((format!("{name} {what}"), slew, index));
                        }
                    }

                    // place the external load
                    let mut conditions = Vec::new();
                    for (what, slew, index) in &points {
                        let load = external_load(index * header.cap_unit_pf, z * header.cap_unit_pf)
                            .with_context(|| format!("{} {} {what}", cell.name, arc.key.name()))?;
                        conditions.push(Condition {
                            supply: header.nom_voltage,
                            temperature: header.nom_temperature,
                            slew: slew * header.time_unit_ns,
                            load,
                        });
                    }

                    // add the group's testbench
                    testbenches.push(Testbench::Arc {
                        cell: cell.name.clone(),
                        inputs: plan.inputs.clone(),
                        arc: arc.clone(),
                        netlist: Netlist::Kit,
                        conditions,
                        settle: settle.clone(),
                    });
                    groups.push(Group {
                        cell: cell.name.clone(),
                        arc: arc.clone(),
                        tables: group.tables.clone(),
                        points,
                        time_unit: header.time_unit_ns,
                    });
                }
            }
        }
    }

    // simulate and compare
    let answers = simulator.run(&testbenches, "check tables")?;
    let mut comparisons = Vec::new();
    let mut failures = Vec::new();
    for (group, answers) in groups.iter().zip(answers) {
        let measured = measure::arc_values(&group.arc, &answers)?;
        for ((what, slew, index), values) in group.points.iter().zip(measured) {
            // set failed points aside
            let values = match values {
                Ok(values) => values,
                Err(error) => {
                    failures.push(format!("{} {} {what}: {error}", group.cell, group.arc.key.name()));
                    continue;
                }
            };

            // compare each table
            for (edge, quantity) in TARGETS {
                let name = quantity.table(edge);
                let value = interpolate(&group.tables[name], *slew, *index)? * group.time_unit;
                comparisons.push(Comparison::new(
                    format!(
                        "{} {} {name} at {what} of a table (slew {slew:.5}, load {index:.6})",
                        group.cell,
                        group.arc.key.name()
                    ),
                    value,
                    values[&(edge, quantity)],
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
