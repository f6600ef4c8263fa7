// Written disable tables against the kit's

use super::written;
use crate::config::Config;
use crate::kit::{self, Kit};
use crate::liberty::read::read_file;
use crate::liberty::tables::{check_table, interpolate};
use crate::liberty::{Cell, Header, Pin, Table, TimingGroup, TimingType};
use crate::models::CellModels;
use crate::target::{Edge, Quantity};
use crate::{liberty, plan};
use anyhow::{bail, ensure, Context, Result};
use std::fmt::Write as _;
use std::path::Path;

/// Largest median relative error of the written disable tables against the shipped ones, over
/// every judged driver, the plain kit bound
pub const MEDIAN_BOUND: f64 = 0.25;

/// Tables of a disable group: cell_rise is 0 to Z, cell_fall 1 to Z
const TABLES: [&str; 2] = ["cell_rise", "cell_fall"];

/// Time and capacitance units of a library, in ns and pF
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub time_ns: f64,
    pub cap_pf: f64,
}

impl Units {
    pub fn of(header: &Header) -> Units {
        Units { time_ns: header.time_unit_ns, cap_pf: header.cap_unit_pf }
    }
}

/// One shipped grid point and the written value there, in ns and pF
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub table: &'static str,
    pub slew: f64,
    pub load: f64,
    pub written: f64,
    pub shipped: f64,
    pub error: f64,
    /// The shipped load lies outside the written index_2, so the written
    /// table was read at its nearest end
    pub nearest: bool,
}

/// Relative error |written - shipped| / |shipped|. A shipped zero has no
/// relative error, so it counts as infinite (zero when the written value is
/// zero too). The point then ranks last in the median instead of being
/// dropped, and the output counts such points.
pub fn relative_error(written: f64, shipped: f64) -> f64 {
    if !(written.is_finite() && shipped.is_finite()) {
        return f64::INFINITY;
    }
    if shipped == 0.0 {
        return if written == 0.0 { 0.0 } else { f64::INFINITY };
    }
    (written - shipped).abs() / shipped.abs()
}

/// Median, the mean of the middle two of an even count. Not-a-number
/// counts as the greatest value.
pub fn median(values: &[f64]) -> Option<f64> {
    if values.is_empty() {
        return None;
    }
    let mut sorted: Vec<f64> = values.iter().map(|value| if value.is_nan() { f64::INFINITY } else { *value }).collect();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Some(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

/// Written table at a slew and total load in its own units. The slew must
/// lie within the written index_1. A load outside the written index_2 is
/// read at its nearest end, because a disable value does not depend on the
/// load (the shipped rows are flat along index_2), and the written index,
/// built on guts's own Z capacitance, ends below the shipped one.
pub fn written_value(table: &Table, slew: f64, load: f64) -> Result<(f64, bool)> {
    check_table(table)?;
    let (first, last) = (table.index_2[0], table.index_2[table.index_2.len() - 1]);
    let nearest = load.clamp(first, last);
    Ok((interpolate(table, slew, nearest)?, nearest != load))
}

/// Every shipped grid point of the disable tables against the written group, leaving out the
/// tables named in `left_out`
pub fn compare_group(
    written: &TimingGroup,
    written_units: Units,
    shipped: &TimingGroup,
    shipped_units: Units,
    left_out: &[&str],
) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    for name in TABLES.into_iter().filter(|name| !left_out.contains(name)) {
        let written_table = written.tables.get(name).with_context(|| format!("the written group has no {name}"))?;
        let shipped_table = shipped.tables.get(name).with_context(|| format!("the shipped group has no {name}"))?;
        check_table(shipped_table).with_context(|| format!("shipped {name}"))?;

        // read the written table at each shipped point
        for (i, &slew) in shipped_table.index_1.iter().enumerate() {
            for (j, &load) in shipped_table.index_2.iter().enumerate() {
                let (slew_ns, load_pf) = (slew * shipped_units.time_ns, load * shipped_units.cap_pf);
                let (value, nearest) =
                    written_value(written_table, slew_ns / written_units.time_ns, load_pf / written_units.cap_pf)
                        .with_context(|| format!("written {name} at slew {slew_ns} ns, load {load_pf} pF"))?;
                let (written_ns, shipped_ns) =
                    (value * written_units.time_ns, shipped_table.values[i][j] * shipped_units.time_ns);
                points.push(Point {
                    table: name,
                    slew: slew_ns,
                    load: load_pf,
                    written: written_ns,
                    shipped: shipped_ns,
                    error: relative_error(written_ns, shipped_ns),
                    nearest,
                });
            }
        }
    }
    Ok(points)
}

/// The compared points of one tri-state output
#[derive(Debug, Clone, PartialEq)]
pub struct Driver {
    pub name: String,
    pub points: Vec<Point>,
}

impl Driver {
    pub fn median(&self) -> Option<f64> {
        median(&self.points.iter().map(|point| point.error).collect::<Vec<_>>())
    }

    /// Whether the median is within the bound. A driver without points
    /// proves nothing and fails.
    pub fn passes(&self) -> bool {
        self.median().is_some_and(|median| median <= MEDIAN_BOUND)
    }

    fn summary(&self) -> String {
        let nearest = self.points.iter().filter(|point| point.nearest).count();
        let zeros = self.points.iter().filter(|point| point.shipped == 0.0).count();
        let median = match self.median() {
            Some(median) => format!("{:.2} %", 100.0 * median),
            None => "none".to_string(),
        };
        format!(
            "{}: median {median} over {} points ({nearest} read at the nearest written load, {zeros} shipped zeros)",
            self.name,
            self.points.len()
        )
    }
}

/// Disable groups of a pin, at most one of which may relate to each pin
fn disable_groups(pin: &Pin) -> Vec<&TimingGroup> {
    pin.timing.iter().filter(|group| group.timing_type == TimingType::ThreeStateDisable).collect()
}

/// The shipped disable group of a tri-state pin from one related pin, which must be exactly one
fn shipped_group<'a>(cell: &'a Cell, pin: &str, related: &str) -> Result<&'a TimingGroup> {
    let pin = cell.pin(pin).with_context(|| format!("the shipped {} has no pin {pin}", cell.name))?;
    let groups: Vec<&TimingGroup> =
        disable_groups(pin).into_iter().filter(|group| group.related_pin == related).collect();
    match groups.as_slice() {
        [group] => Ok(group),
        [] => bail!("the shipped {} pin {} has no three_state_disable table", cell.name, pin.name),
        _ => bail!("the shipped {} pin {} has {} three_state_disable groups", cell.name, pin.name, groups.len()),
    }
}

/// Written disable tables of a tri-state pin by name, from its one disable group
fn written_tables<'a>(cell: &Cell, pin: &'a Pin) -> Result<(Option<&'a TimingGroup>, Vec<&'static str>)> {
    match disable_groups(pin).as_slice() {
        [] => Ok((None, Vec::new())),
        [group] => Ok((Some(*group), TABLES.into_iter().filter(|table| group.tables.contains_key(*table)).collect())),
        groups => bail!("the written {} pin {} has {} three_state_disable groups", cell.name, pin.name, groups.len()),
    }
}

/// Drivers of a written library against the shipped cells, and the disable tables that the write
/// rule left out. `missed` names each left-out table by cell, output pin, table and the measured
/// error of its edge.
pub fn drivers(
    written_header: &Header,
    written_cells: &[Cell],
    shipped_header: &Header,
    shipped_cells: &[Cell],
    missed: &[(String, String, &'static str, String)],
) -> Result<(Vec<Driver>, Vec<String>)> {
    let mut drivers = Vec::new();
    let mut left_out = Vec::new();
    for cell in written_cells {
        for pin in cell.pins.iter().filter(|pin| pin.three_state.is_some()) {
            // find the written tables
            let (group, present) = written_tables(cell, pin)?;

            // Set aside each absent table, which the summary must list as left out under the write
            // rule. A table that is neither written nor listed fails.
            let mut absent = Vec::new();
            for table in TABLES.into_iter().filter(|table| !present.contains(table)) {
                let listed = missed
                    .iter()
                    .find(|(name, output, missed_table, _)| *name == cell.name && *output == pin.name && *missed_table == table)
                    .with_context(|| {
                        format!("the written {} pin {} has no three_state_disable {table}, and no summary lists it as left out", cell.name, pin.name)
                    })?;
                left_out.push(format!("{} pin {} {table}: {}", cell.name, pin.name, listed.3));
                absent.push(table);
            }
            if present.is_empty() {
                continue;
            }

            // compare the written group
            let written = group.context("a written group without its tables")?;
            let shipped_cell = shipped_cells
                .iter()
                .find(|shipped| shipped.name == cell.name)
                .with_context(|| format!("the shipped library has no {}", cell.name))?;
            let shipped = shipped_group(shipped_cell, &pin.name, &written.related_pin)?;
            let name = format!("{} {} to {}", cell.name, written.related_pin, pin.name);
            let points = compare_group(written, Units::of(written_header), shipped, Units::of(shipped_header), &absent)
                .with_context(|| name.clone())?;
            drivers.push(Driver { name, points });
        }
    }
    ensure!(!drivers.is_empty() || !left_out.is_empty(), "the written library holds no tri-state driver");
    Ok((drivers, left_out))
}

/// Whether a tri-state output of a written cell lacks a disable table
fn lacks_a_disable_table(cell: &Cell) -> bool {
    cell.pins
        .iter()
        .filter(|pin| pin.three_state.is_some())
        .any(|pin| written_tables(cell, pin).map_or(true, |(_, present)| present.len() < TABLES.len()))
}

/// Median error over every point of every driver, the figure that the gate holds to the bound
pub fn pooled_median(drivers: &[Driver]) -> Option<f64> {
    median(&drivers.iter().flat_map(|driver| driver.points.iter().map(|point| point.error)).collect::<Vec<_>>())
}

/// Whether a cell has a tri-state output
fn is_driver(cell: &Cell) -> bool {
    cell.pins.iter().any(|pin| pin.three_state.is_some())
}

/// Drivers that the gate cannot judge. Every configured driver (a configured cell whose shipped
/// cell has a tri-state pin) must be in the written library with the three_state of each such pin,
/// and the written library may hold no driver that the configuration leaves out.
pub fn absent_drivers(configured: &[Cell], written_cells: &[Cell]) -> Vec<String> {
    let mut absent = Vec::new();
    for shipped in configured.iter().filter(|cell| is_driver(cell)) {
        let Some(cell) = written_cells.iter().find(|cell| cell.name == shipped.name) else {
            absent.push(format!("the configured driver {} is not in the written Liberty", shipped.name));
            continue;
        };
        for pin in shipped.pins.iter().filter(|pin| pin.three_state.is_some()) {
            match cell.pin(&pin.name) {
                Some(written) if written.three_state.is_some() => {}
                Some(_) => absent.push(format!("the written {} pin {} has no three_state", cell.name, pin.name)),
                None => absent.push(format!("the written {} has no pin {}", cell.name, pin.name)),
            }
        }
    }
    for cell in written_cells.iter().filter(|cell| is_driver(cell)) {
        if !configured.iter().any(|shipped| shipped.name == cell.name && is_driver(shipped)) {
            absent
                .push(format!("the written {} is a tri-state driver that the configuration does not name", cell.name));
        }
    }
    absent
}

/// Verdict of the gate over the judged drivers, out of `configured` drivers. It is N/A only where
/// the configuration has no driver, and fails where no driver has a written disable table.
pub fn judge(configured: usize, drivers: &[Driver]) -> Result<String> {
    // refuse a gate with nothing to judge
    if configured == 0 {
        return Ok("N/A, the configuration names no tri-state driver".to_string());
    }
    if drivers.is_empty() {
        let none = if configured == 1 {
            "the configured driver has".to_string()
        } else {
            format!("none of the {configured} configured drivers has")
        };
        bail!("FAIL, {none} a written disable table, so nothing was judged");
    }

    // hold the median to the bound
    let pooled = pooled_median(drivers).context("FAIL, no point was compared")?;
    let count: usize = drivers.iter().map(|driver| driver.points.len()).sum();
    let figures = format!(
        "median {:.2} % over {count} points, {} of {configured} configured {}",
        100.0 * pooled,
        drivers.len(),
        if configured == 1 { "driver" } else { "drivers" }
    );
    ensure!(pooled <= MEDIAN_BOUND, "FAIL, {figures}, over the bound of {} %", 100.0 * MEDIAN_BOUND);
    Ok(format!("PASS, {figures}, within {} %", 100.0 * MEDIAN_BOUND))
}

/// Report of every compared point
fn report(build: &Path, corner: &str, drivers: &[Driver]) -> Result<()> {
    let mut text = format!(
        "# Written disable tables against the kit's\n\n{}\n\nCorner {corner}. Slews in ns, loads in pF, values in ns. \
         A load marked * lies outside the written index and was read at its nearest end.\n",
        crate::GENERATED
    );
    for driver in drivers {
        write!(
            text,
            "\n## {}\n\n| table | slew | load | written | shipped | error |\n|---|---|---|---|---|---|\n",
            driver.summary()
        )?;
        for point in &driver.points {
            writeln!(
                text,
                "| {} | {:.7} | {:.7}{} | {:.7} | {:.7} | {:.4} |",
                point.table,
                point.slew,
                point.load,
                if point.nearest { " *" } else { "" },
                point.written,
                point.shipped,
                point.error
            )?;
        }
    }
    let folder = build.join("report");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join("check_kit_disable.md"), text)?;
    Ok(())
}

/// `guts check kit-disable`. The written disable tables of the reference corner are held against
/// the kit's at every shipped grid point, and the median relative error over every configured
/// driver must be within the plain kit bound. Each driver's median is printed.
pub fn run(config: Config, build: &Path) -> Result<()> {
    let name = "guts check kit-disable";
    let corner = &config.reference_corner;
    let configured = config
        .corner
        .iter()
        .find(|written| &written.name == corner)
        .with_context(|| format!("{name}: the reference corner {corner} is not a written corner"))?;

    // read the configured cells as shipped and the written library
    let kit = Kit::from_env()?;
    let path = kit.liberty(corner);
    eprintln!("{name}: reading {}", path.display());
    let names: Vec<&str> = config.cells.iter().map(String::as_str).collect();
    let (shipped_header, shipped_cells) = read_file(&path, &names)?;
    let (written_header, written_cells) = written(build, configured, shipped_header.nom_process)?;

    // refuse a configured driver that cannot be judged
    let absent = absent_drivers(&shipped_cells, &written_cells);
    for problem in &absent {
        eprintln!("{name}: FAIL {problem}");
    }
    ensure!(absent.is_empty(), "{name}: FAIL, the drivers named above cannot be judged");
    let configured = shipped_cells.iter().filter(|cell| is_driver(cell)).count();
    if configured == 0 {
        eprintln!("{name}: {}", judge(0, &[])?);
        return Ok(());
    }

    // list the disable tables left out under the write rule, from the summaries of the cells
    // that lack one
    let process = plan::process(&config, &kit::model_sections(&kit.model_library())?)?;
    let expected = liberty::build::expected(&shipped_header, &process, &config)?;
    let mut missed = Vec::new();
    for cell in written_cells.iter().filter(|cell| lacks_a_disable_table(cell)) {
        let kit_cell = shipped_cells
            .iter()
            .find(|shipped| shipped.name == cell.name)
            .with_context(|| format!("{name}: {} is written but not shipped", cell.name))?;
        let models = CellModels::open(build, &liberty::build::kit_cell(kit_cell), &expected)?;
        for arc in models.summary.arcs.iter().filter(|arc| arc.timing_type == "three_state_disable") {
            for edge in [Edge::Rise, Edge::Fall] {
                if let Some(ratio) = arc.edge_ratio(edge).filter(|ratio| *ratio > 1.0) {
                    let figure = liberty::build::miss_figure(ratio);
                    let error = format!("{} left out, worst error {figure} times the write bound", arc.arc);
                    missed.push((cell.name.clone(), arc.pin.clone(), Quantity::Delay.table(edge), error));
                }
            }
        }
    }

    // compare and report each driver
    let (drivers, left_out) = drivers(&written_header, &written_cells, &shipped_header, &shipped_cells, &missed)?;
    report(build, corner, &drivers)?;
    eprintln!(
        "{name}: a shipped load outside the written index is read at the nearest written load, \
         because the disable value does not depend on the load. A shipped zero counts as an infinite \
         error unless the written value is zero too."
    );
    for note in &left_out {
        eprintln!("{name}: not judged, left out of the Liberty and listed: {note}");
    }
    for driver in &drivers {
        eprintln!("{name}: {}", driver.summary());
    }

    // judge the median over every driver
    let verdict = judge(configured, &drivers).map_err(|error| anyhow::anyhow!("{name}: {error}"))?;
    eprintln!("{name}: {verdict}");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{Direction, Pin, TimingSense};
    use std::collections::BTreeMap;

    const NS_PF: Units = Units { time_ns: 1.0, cap_pf: 1.0 };

    fn table(index_1: &[f64], index_2: &[f64], values: &[&[f64]]) -> Table {
        Table {
            template: "t".into(),
            index_1: index_1.to_vec(),
            index_2: index_2.to_vec(),
            values: values.iter().map(|row| row.to_vec()).collect(),
        }
    }

    fn disable(rise: Table, fall: Table) -> TimingGroup {
        let mut tables = BTreeMap::new();
        tables.insert("cell_rise".to_string(), rise);
        tables.insert("cell_fall".to_string(), fall);
        TimingGroup {
            related_pin: "TE_B".into(),
            timing_type: TimingType::ThreeStateDisable,
            timing_sense: TimingSense::PositiveUnate,
            when: None,
            tables,
        }
    }

    fn driver(name: &str, timing: Vec<TimingGroup>) -> Cell {
        Cell {
            name: name.into(),
            area: 1.0,
            dont_use: false,
            notes: Vec::new(),
            pg_pins: Vec::new(),
            pins: vec![Pin {
                name: "Z".into(),
                direction: Direction::Output,
                capacitance: Some(0.0015),
                rise_capacitance: None,
                fall_capacitance: None,
                function: Some("A".into()),
                three_state: Some("TE_B".into()),
                max_transition: None,
                max_capacitance: None,
                related_power_pin: None,
                related_ground_pin: None,
                timing,
                power_index_2: None,
            }],
        }
    }

    fn point(error: f64) -> Point {
        Point { table: "cell_rise", slew: 0.1, load: 0.01, written: 0.0, shipped: 1.0, error, nearest: false }
    }

    fn header() -> Header {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/tristate.lib");
        crate::liberty::read::read_library(&path).unwrap().0
    }

    #[test]
    fn relative_error_and_a_shipped_zero() {
        println!("relative error, in both orders, a shipped zero and values that are not finite");
        assert!((relative_error(0.0125, 0.01) - 0.25).abs() < 1e-12);
        assert!((relative_error(0.01, 0.0125) - 0.2).abs() < 1e-12);
        assert!((relative_error(-0.01, 0.01) - 2.0).abs() < 1e-12);
        assert!((relative_error(-0.03, -0.02) - 0.5).abs() < 1e-12);
        assert_eq!(relative_error(0.0, 0.0), 0.0);
        assert_eq!(relative_error(1e-9, 0.0), f64::INFINITY);
        assert_eq!(relative_error(f64::NAN, 0.01), f64::INFINITY);
        assert_eq!(relative_error(0.01, f64::INFINITY), f64::INFINITY);
    }

    #[test]
    fn median_in_both_orders() {
        println!("median of odd and even counts in both orders, with not-a-number and none");
        assert_eq!(median(&[0.3, 0.1, 0.2]), Some(0.2));
        assert_eq!(median(&[0.1, 0.2, 0.3]), Some(0.2));
        assert_eq!(median(&[0.4, 0.1, 0.3, 0.2]), Some(0.25));
        assert_eq!(median(&[0.1, 0.2, 0.3, 0.4]), Some(0.25));
        assert_eq!(median(&[f64::NAN, 0.1, 0.2]), Some(0.2));
        assert_eq!(median(&[0.1, f64::INFINITY]), Some(f64::INFINITY));
        assert_eq!(median(&[]), None);
    }

    #[test]
    fn median_just_past_the_bound_fails() {
        println!("a driver's median just past 25 % fails, just under passes, no points fails");
        let with =
            |errors: &[f64]| Driver { name: "d".into(), points: errors.iter().map(|&error| point(error)).collect() };
        assert!(with(&[0.1, 0.2499, 0.9]).passes());
        assert!(!with(&[0.1, 0.2501, 0.9]).passes());
        assert!(with(&[0.2498, 0.01, 0.2500, 2.0]).passes());
        assert!(!with(&[0.2502, 0.01, 0.2500, 2.0]).passes());
        assert!(!with(&[0.0, f64::INFINITY, f64::INFINITY]).passes());
        assert!(!with(&[]).passes());
    }

    #[test]
    fn written_value_off_the_grid_and_at_the_nearest_load() {
        println!("written table off the grid in both axes, in the last interval, and loads outside its index");
        let written =
            table(&[0.01, 0.1, 1.0], &[0.002, 0.01, 0.05], &[&[1.0, 2.0, 4.0], &[3.0, 5.0, 11.0], &[7.0, 13.0, 29.0]]);
        let bilinear = |(i, j): (usize, usize), t: f64, u: f64| {
            let v = &written.values;
            (1.0 - t) * (1.0 - u) * v[i][j]
                + (1.0 - t) * u * v[i][j + 1]
                + t * (1.0 - u) * v[i + 1][j]
                + t * u * v[i + 1][j + 1]
        };

        // off the grid in both axes, then in the last interval of both
        let (value, nearest) = written_value(&written, 0.04, 0.004).unwrap();
        assert!(!nearest);
        assert!((value - bilinear((0, 0), 0.03 / 0.09, 0.002 / 0.008)).abs() < 1e-12);
        let (value, nearest) = written_value(&written, 0.7, 0.03).unwrap();
        assert!(!nearest);
        assert!((value - bilinear((1, 1), 0.6 / 0.9, 0.02 / 0.04)).abs() < 1e-12);

        // read a load above or below the index at its nearest end
        let (value, nearest) = written_value(&written, 0.7, 0.08).unwrap();
        assert!(nearest);
        assert!((value - bilinear((1, 1), 0.6 / 0.9, 1.0)).abs() < 1e-12);
        let (value, nearest) = written_value(&written, 0.04, 0.001).unwrap();
        assert!(nearest);
        assert!((value - bilinear((0, 0), 0.03 / 0.09, 0.0)).abs() < 1e-12);

        // refuse a slew outside the index and a garbled table
        assert!(written_value(&written, 1.5, 0.01).is_err());
        assert!(written_value(&written, 0.005, 0.01).is_err());
        let garbled = Table { values: vec![vec![1.0, 2.0]], ..written };
        assert!(written_value(&garbled, 0.04, 0.004).is_err());
    }

    #[test]
    fn every_shipped_point_is_compared() {
        println!("both tables at every shipped point, with units and the nearest load");
        let shipped_rise = table(&[0.01, 1.0], &[0.003, 0.08], &[&[0.04, 0.05], &[0.10, 0.11]]);
        let shipped_fall = table(&[0.01, 1.0], &[0.003, 0.08], &[&[0.02, 0.0], &[-0.05, -0.06]]);
        let shipped = disable(shipped_rise, shipped_fall);
        let written_rise = table(&[0.01, 1.0], &[0.002, 0.07], &[&[0.05, 0.05], &[0.10, 0.10]]);
        let written_fall = table(&[0.01, 1.0], &[0.002, 0.07], &[&[0.02, 0.02], &[-0.04, -0.04]]);
        let written = disable(written_rise, written_fall);
        let points = compare_group(&written, NS_PF, &shipped, NS_PF, &[]).unwrap();
        assert_eq!(points.len(), 8);
        assert_eq!(points.iter().filter(|point| point.nearest).count(), 4);
        let errors: Vec<f64> = points.iter().map(|point| point.error).collect();
        println!("  errors {errors:?}");
        let expected = [0.25, 0.0, 0.0, 0.1 / 1.1, 0.0, f64::INFINITY, 0.2, 1.0 / 3.0];
        for (error, expected) in errors.iter().zip(expected) {
            assert!(error == &expected || (error - expected).abs() < 1e-12, "{error} against {expected}");
        }

        // scale a written library in ps and fF to ns and pF
        let mut scaled = written.clone();
        for table in scaled.tables.values_mut() {
            table.index_1.iter_mut().for_each(|slew| *slew *= 1000.0);
            table.index_2.iter_mut().for_each(|load| *load *= 1000.0);
            table.values.iter_mut().flatten().for_each(|value| *value *= 1000.0);
        }
        let units = Units { time_ns: 0.001, cap_pf: 0.001 };
        let again = compare_group(&scaled, units, &shipped, NS_PF, &[]).unwrap();
        for (first, second) in points.iter().zip(&again) {
            assert!(first.error == second.error || (first.error - second.error).abs() < 1e-9);
        }

        // refuse a missing table on either side
        let mut missing = written.clone();
        missing.tables.remove("cell_fall");
        assert!(compare_group(&missing, NS_PF, &shipped, NS_PF, &[]).is_err());

        // compare only the rise table where the fall edge is left out
        let rise_only = compare_group(&missing, NS_PF, &shipped, NS_PF, &["cell_fall"]).unwrap();
        assert_eq!(rise_only.len(), 4);
        assert!(rise_only.iter().all(|point| point.table == "cell_rise"));
        let mut missing = shipped.clone();
        missing.tables.remove("cell_rise");
        assert!(compare_group(&written, NS_PF, &missing, NS_PF, &[]).is_err());
    }

    #[test]
    fn the_gate_holds_the_median_over_every_driver() {
        println!("pooled median: two drivers at 10 % and 40 % pool to 25 %, one point more tips it");
        let point = |error: f64| Point {
            table: "cell_rise",
            slew: 0.01,
            load: 0.002,
            written: 1.0 + error,
            shipped: 1.0,
            error,
            nearest: false,
        };
        let low = Driver { name: "low".into(), points: vec![point(0.10), point(0.10)] };
        let high = Driver { name: "high".into(), points: vec![point(0.40), point(0.40)] };
        assert_eq!(pooled_median(&[low.clone(), high.clone()]), Some(0.25));
        assert_eq!(pooled_median(&[high.clone(), low.clone()]), Some(0.25));
        assert!(pooled_median(&[low.clone(), high.clone()]).unwrap() <= MEDIAN_BOUND);
        let mut higher = high.clone();
        higher.points.push(point(0.40));
        assert!(pooled_median(&[low, higher]).unwrap() > MEDIAN_BOUND, "just past the bound");
        assert_eq!(pooled_median(&[]), None);
    }

    #[test]
    fn a_driver_without_a_disable_group_fails() {
        println!("written or shipped driver without a disable group, a missing shipped cell, two groups");
        let header = header();
        let rise = table(&[0.01, 1.0], &[0.002, 0.08], &[&[0.04, 0.05], &[0.10, 0.11]]);
        let fall = table(&[0.01, 1.0], &[0.002, 0.08], &[&[0.02, 0.01], &[-0.05, -0.06]]);
        let group = disable(rise, fall);
        let full = driver("d", vec![group.clone()]);
        let bare = driver("d", Vec::new());

        // compare a driver with itself
        let (drivers, left_out) =
            drivers(&header, std::slice::from_ref(&full), &header, std::slice::from_ref(&full), &[]).unwrap();
        assert_eq!((drivers.len(), left_out.len()), (1, 0));
        assert_eq!(drivers[0].median(), Some(0.0));

        // set aside a disable arc left out under the write rule, and judge the others
        let noted = driver("e", Vec::new());
        let error = "worst error 4.9 times the write bound".to_string();
        let missed = [
            ("e".to_string(), "Z".to_string(), "cell_rise", error.clone()),
            ("e".to_string(), "Z".to_string(), "cell_fall", error),
        ];
        let written = [noted.clone(), full.clone()];
        let shipped = [driver("e", vec![group.clone()]), full.clone()];
        let (judged, left_out) = super::drivers(&header, &written, &header, &shipped, &missed).unwrap();
        assert_eq!((judged.len(), left_out.len()), (1, 2), "{left_out:?}");
        println!("  left out: {}", left_out[0]);

        // name every arc when all are left out, with nothing to judge
        let (judged, left_out) =
            super::drivers(&header, std::slice::from_ref(&noted), &header, &shipped, &missed).unwrap();
        assert_eq!((judged.len(), left_out.len()), (0, 2));

        // a written group without a table that no miss names fails
        let rise_only = TimingGroup {
            tables: group.tables.clone().into_iter().filter(|(name, _)| name != "cell_fall").collect(),
            ..group.clone()
        };
        let half = driver("h", vec![rise_only]);
        let shipped_half = [driver("h", vec![group.clone()])];
        assert!(super::drivers(&header, std::slice::from_ref(&half), &header, &shipped_half, &[]).is_err());
        let fall_missed = [("h".to_string(), "Z".to_string(), "cell_fall", "worst error 2.9 times".to_string())];
        let (judged, left_out) =
            super::drivers(&header, std::slice::from_ref(&half), &header, &shipped_half, &fall_missed).unwrap();
        assert_eq!((judged.len(), left_out.len(), judged[0].points.len()), (1, 1, 4));

        // a driver without a disable group that is not listed as missed fails
        assert!(super::drivers(&header, std::slice::from_ref(&noted), &header, &shipped, &[]).is_err());

        // refuse each gap
        let twice = driver("d", vec![group.clone(), group.clone()]);
        let other = TimingGroup { related_pin: "A".into(), ..group };
        let unrelated = driver("d", vec![other]);
        for (what, written, shipped) in [
            ("written without", &bare, &full),
            ("shipped without", &full, &bare),
            ("shipped of another pin", &full, &unrelated),
            ("written twice", &twice, &full),
        ] {
            let result =
                super::drivers(&header, std::slice::from_ref(written), &header, std::slice::from_ref(shipped), &[]);
            println!("  {what}: {}", result.as_ref().unwrap_err());
            assert!(result.is_err());
        }
        assert!(super::drivers(&header, std::slice::from_ref(&full), &header, &[driver("e", Vec::new())], &[]).is_err());
        assert!(super::drivers(&header, &[], &header, &[full], &[]).is_err());
    }

    #[test]
    fn every_configured_driver_must_be_written() {
        println!("configured drivers: missing from the written Liberty, without three_state or pin, or not configured");
        let group = disable(
            table(&[0.01, 1.0], &[0.002, 0.08], &[&[0.04, 0.05], &[0.10, 0.11]]),
            table(&[0.01, 1.0], &[0.002, 0.08], &[&[0.02, 0.01], &[-0.05, -0.06]]),
        );
        let first = driver("first", vec![group.clone()]);
        let second = driver("second", vec![group]);
        let mut gate = driver("gate", Vec::new());
        gate.pins[0].three_state = None;
        let configured = [first.clone(), gate.clone(), second.clone()];

        // pass every driver written, a plain cell left out
        assert!(absent_drivers(&configured, &[second.clone(), first.clone()]).is_empty());
        assert!(absent_drivers(&[gate.clone()], &[]).is_empty());

        // name each missing driver, in either order
        for written in [[first.clone(), gate.clone()], [gate.clone(), first.clone()]] {
            let absent = absent_drivers(&configured, &written);
            println!("  {absent:?}");
            assert_eq!(absent, ["the configured driver second is not in the written Liberty"]);
        }
        assert_eq!(absent_drivers(&configured, &[]).len(), 2);

        // name a pin without its three_state, or gone
        let mut plain = second.clone();
        plain.pins[0].three_state = None;
        assert_eq!(
            absent_drivers(&configured, &[first.clone(), plain]),
            ["the written second pin Z has no three_state"]
        );
        let mut renamed = second.clone();
        renamed.pins[0].name = "Y".into();
        assert_eq!(absent_drivers(&configured, &[first.clone(), renamed]), ["the written second has no pin Z"]);

        // name a written driver that the configuration leaves out
        let absent = absent_drivers(std::slice::from_ref(&first), &[first.clone(), second]);
        assert_eq!(absent, ["the written second is a tri-state driver that the configuration does not name"]);
        let mut driven = gate.clone();
        driven.pins[0].three_state = Some("TE_B".into());
        assert_eq!(absent_drivers(&[gate], &[driven]).len(), 1);
    }

    #[test]
    fn the_gate_is_not_applicable_only_without_a_configured_driver() {
        println!("kit-disable verdict: N/A without a driver, a failure with nothing judged, the bound either side");
        let with =
            |errors: &[f64]| Driver { name: "d".into(), points: errors.iter().map(|&error| point(error)).collect() };
        assert!(judge(0, &[]).unwrap().starts_with("N/A"));
        let nothing = judge(4, &[]);
        println!("  {}", nothing.as_ref().unwrap_err());
        assert!(nothing.is_err());
        assert!(judge(1, &[with(&[])]).is_err());

        // hold the pooled median just either side of the bound
        let passed = judge(2, &[with(&[0.2499]), with(&[0.1, 0.9])]).unwrap();
        println!("  {passed}");
        assert!(passed.starts_with("PASS, median 24.99 % over 3 points, 2 of 2 configured drivers"));
        assert!(judge(2, &[with(&[0.2501]), with(&[0.1, 0.9])]).is_err());
        assert!(judge(2, &[with(&[0.1, 0.9]), with(&[0.2501])]).is_err());
    }
}
