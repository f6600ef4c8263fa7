// Liberty reader

use super::parse::{number, number_list, parse_library, parse_number, Attribute, Group};
use super::{
    Cell, Direction, DriverWaveform, Header, OperatingConditions, PgPin, Pin, Table, Thresholds,
    TimingGroup, TimingSense, TimingType,
};
use anyhow::{anyhow, bail, Result};
use std::collections::{BTreeMap, HashMap, HashSet};
use std::path::Path;

const DELAY_TABLES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];
const SLEW_VARIABLE: &str = "input_net_transition";
const LOAD_VARIABLE: &str = "total_output_net_capacitance";

/// Reads the header and the named cells of a Liberty file. Cells come back
/// in the order asked for.
pub fn read_file(path: &Path, cells: &[&str]) -> Result<(Header, Vec<Cell>)> {
    from_file(path, |text| read_str(text, cells))
}

pub fn read_str(text: &str, cells: &[&str]) -> Result<(Header, Vec<Cell>)> {
    let library = parse_library(text, &|name| cells.contains(&name))?;
    let templates = templates(&library)?;
    let header = header(&library)?;

    // Collect the wanted cell groups
    let mut found: HashMap<&str, &Group> = HashMap::new();
    for group in library.groups("cell") {
        let name = group.name()?;
        if found.insert(name, group).is_some() {
            bail!("line {}: cell {name} is defined twice", group.line);
        }
    }

    let mut result = Vec::with_capacity(cells.len());
    for name in cells {
        let group = found
            .get(name)
            .ok_or_else(|| anyhow!("cell {name} is not in library {}", header.library_name))?;
        result.push(cell(group, &templates)?);
    }
    Ok((header, result))
}

/// Reads the header and every cell of a Liberty file in file order, such as
/// the libraries that guts writes. A cell the reader does not support fails
/// the whole file.
pub fn read_library(path: &Path) -> Result<(Header, Vec<Cell>)> {
    from_file(path, read_library_str)
}

pub fn read_library_str(text: &str) -> Result<(Header, Vec<Cell>)> {
    let library = parse_library(text, &|_| true)?;
    let templates = templates(&library)?;
    let header = header(&library)?;

    // Refuse a cell defined twice before reading any
    let mut names = HashSet::new();
    for group in library.groups("cell") {
        let name = group.name()?;
        if !names.insert(name) {
            bail!("line {}: cell {name} is defined twice", group.line);
        }
    }

    let cells = library
        .groups("cell")
        .map(|group| cell(group, &templates))
        .collect::<Result<Vec<_>>>()?;
    Ok((header, cells))
}

/// Runs `read` on the text of `path` and puts the path in front of its errors
fn from_file<T>(path: &Path, read: impl FnOnce(&str) -> Result<T>) -> Result<T> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| anyhow!("cannot read Liberty file {}: {error}", path.display()))?;
    read(&text).map_err(|error| anyhow!("{}: {error:#}", path.display()))
}

// Header

fn header(library: &Group) -> Result<Header> {
    let time_unit = library.required_string("time_unit")?;
    let time_unit_ns = time_unit_ns(&time_unit)
        .ok_or_else(|| anyhow!("time_unit \"{time_unit}\" is not one of 1ps, 10ps, 100ps, 1ns"))?;

    // Read the capacitive load unit
    let load = library
        .complex("capacitive_load_unit")?
        .ok_or_else(|| anyhow!("library has no capacitive_load_unit"))?;
    let [multiplier, unit] = load.values.as_slice() else {
        bail!(
            "line {}: capacitive_load_unit needs a multiplier and a unit",
            load.line
        );
    };
    let multiplier = number(multiplier, "capacitive_load_unit")?;
    let unit_pf = match unit.text.to_ascii_lowercase().as_str() {
        "pf" => 1.0,
        "ff" => 1e-3,
        _ => bail!(
            "line {}: capacitive_load_unit unit {} is neither pf nor ff",
            load.line,
            unit.describe()
        ),
    };

    let thresholds = Thresholds {
        input_rise: library.required_number("input_threshold_pct_rise")?,
        input_fall: library.required_number("input_threshold_pct_fall")?,
        output_rise: library.required_number("output_threshold_pct_rise")?,
        output_fall: library.required_number("output_threshold_pct_fall")?,
        slew_lower_rise: library.required_number("slew_lower_threshold_pct_rise")?,
        slew_upper_rise: library.required_number("slew_upper_threshold_pct_rise")?,
        slew_lower_fall: library.required_number("slew_lower_threshold_pct_fall")?,
        slew_upper_fall: library.required_number("slew_upper_threshold_pct_fall")?,
    };
    check_thresholds(&thresholds)?;
    let slew_derate = library.required_number("slew_derate_from_library")?;
    if !(slew_derate > 0.0 && slew_derate <= 1.0) {
        bail!("slew_derate_from_library {slew_derate} is outside (0, 1]");
    }

    // Read the operating conditions
    let mut operating_conditions = Vec::new();
    for group in library.groups("operating_conditions") {
        operating_conditions.push(OperatingConditions {
            name: group.name()?.to_string(),
            process: group.required_number("process")?,
            voltage: group.required_number("voltage")?,
            temperature: group.required_number("temperature")?,
            tree_type: group.string("tree_type")?,
        });
    }
    let default_operating_conditions = library.required_string("default_operating_conditions")?;
    if !operating_conditions
        .iter()
        .any(|conditions| conditions.name == default_operating_conditions)
    {
        bail!("default_operating_conditions {default_operating_conditions} names no operating_conditions group");
    }

    // Read the voltage map
    let mut voltage_map = Vec::new();
    for attribute in library
        .complex
        .iter()
        .filter(|attribute| attribute.name == "voltage_map")
    {
        let [name, voltage] = attribute.values.as_slice() else {
            bail!(
                "line {}: voltage_map needs a name and a voltage",
                attribute.line
            );
        };
        voltage_map.push((name.text.to_string(), number(voltage, "voltage_map")?));
    }

    Ok(Header {
        library_name: library.name()?.to_string(),
        delay_model: library.required_string("delay_model")?,
        time_unit,
        voltage_unit: library.required_string("voltage_unit")?,
        current_unit: library.required_string("current_unit")?,
        leakage_power_unit: library.required_string("leakage_power_unit")?,
        pulling_resistance_unit: library.required_string("pulling_resistance_unit")?,
        capacitive_load_unit: (multiplier, unit.text.to_string()),
        time_unit_ns,
        cap_unit_pf: multiplier * unit_pf,
        thresholds,
        slew_derate,
        driver_waveform: driver_waveform(library)?,
        nom_process: library.required_number("nom_process")?,
        nom_voltage: library.required_number("nom_voltage")?,
        nom_temperature: library.required_number("nom_temperature")?,
        default_operating_conditions,
        operating_conditions,
        voltage_map,
        default_max_transition: library.number("default_max_transition")?,
    })
}

fn check_thresholds(thresholds: &Thresholds) -> Result<()> {
    let percentages = [
        ("input_threshold_pct_rise", thresholds.input_rise),
        ("input_threshold_pct_fall", thresholds.input_fall),
        ("output_threshold_pct_rise", thresholds.output_rise),
        ("output_threshold_pct_fall", thresholds.output_fall),
        ("slew_lower_threshold_pct_rise", thresholds.slew_lower_rise),
        ("slew_upper_threshold_pct_rise", thresholds.slew_upper_rise),
        ("slew_lower_threshold_pct_fall", thresholds.slew_lower_fall),
        ("slew_upper_threshold_pct_fall", thresholds.slew_upper_fall),
    ];
    for (name, value) in percentages {
        if !(value > 0.0 && value < 100.0) {
            bail!("{name} {value} is outside (0, 100)");
        }
    }
    for (edge, lower, upper) in [
        (
            "rise",
            thresholds.slew_lower_rise,
            thresholds.slew_upper_rise,
        ),
        (
            "fall",
            thresholds.slew_lower_fall,
            thresholds.slew_upper_fall,
        ),
    ] {
        if lower >= upper {
            bail!("slew_lower_threshold_pct_{edge} {lower} is not below slew_upper_threshold_pct_{edge} {upper}");
        }
    }
    Ok(())
}

fn time_unit_ns(text: &str) -> Option<f64> {
    let digits = text.trim_end_matches(|c: char| c.is_ascii_alphabetic());
    let scale = match &text[digits.len()..] {
        "ps" => 1e-3,
        "ns" => 1.0,
        _ => return None,
    };
    match digits {
        "1" | "10" | "100" => Some(parse_number(digits)? * scale),
        _ => None,
    }
}

/// The first normalized_driver_waveform group, if any
fn driver_waveform(library: &Group) -> Result<Option<DriverWaveform>> {
    let Some(group) = library.groups("normalized_driver_waveform").next() else {
        return Ok(None);
    };
    let within = group.describe();
    let index = |name: &str| -> Result<Vec<f64>> {
        let attribute = group
            .complex(name)?
            .ok_or_else(|| anyhow!("{within} has no {name}"))?;
        let [list] = attribute.values.as_slice() else {
            bail!("line {}: {name} must be one quoted list", attribute.line);
        };
        let values = number_list(list, name)?;
        increasing(&values, name, attribute.line)?;
        Ok(values)
    };
    let slews = index("index_1")?;
    let voltages = index("index_2")?;
    let rows = group
        .complex("values")?
        .ok_or_else(|| anyhow!("{within} has no values"))?;
    let times = rows
        .values
        .iter()
        .map(|row| number_list(row, "values"))
        .collect::<Result<Vec<_>>>()?;
    check_shape(&times, rows, slews.len(), voltages.len())?;
    Ok(Some(DriverWaveform {
        name: group.string("driver_waveform_name")?,
        slews,
        voltages,
        times,
    }))
}

fn check_shape(
    values: &[Vec<f64>],
    attribute: &Attribute,
    rows: usize,
    columns: usize,
) -> Result<()> {
    if values.len() != rows {
        bail!(
            "line {}: values has {} rows, index_1 has {rows} entries",
            attribute.line,
            values.len()
        );
    }
    if let Some(index) = values.iter().position(|row| row.len() != columns) {
        bail!(
            "line {}: values has a row of {} numbers, index_2 has {columns} entries",
            attribute.values[index].line,
            values[index].len()
        );
    }
    Ok(())
}

fn increasing(values: &[f64], attribute: &str, line: usize) -> Result<()> {
    if values.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("line {line}: {attribute} is not strictly increasing");
    }
    Ok(())
}

// Table templates

struct Template {
    variables: Vec<String>,
    index_1: Option<Vec<f64>>,
    index_2: Option<Vec<f64>>,
}

fn templates(library: &Group) -> Result<HashMap<String, Template>> {
    let mut templates = HashMap::new();
    let groups = library
        .groups("lu_table_template")
        .chain(library.groups("power_lut_template"));
    for group in groups {
        let mut variables = Vec::new();
        for name in ["variable_1", "variable_2", "variable_3"] {
            if let Some(variable) = group.string(name)? {
                variables.push(variable);
            }
        }
        let index = |name: &str| -> Result<Option<Vec<f64>>> {
            let Some(attribute) = group.complex(name)? else {
                return Ok(None);
            };
            let [list] = attribute.values.as_slice() else {
                bail!("line {}: {name} must be one quoted list", attribute.line);
            };
            Ok(Some(number_list(list, name)?))
        };
        let template = Template {
            variables,
            index_1: index("index_1")?,
            index_2: index("index_2")?,
        };
        templates.insert(group.name()?.to_string(), template);
    }
    Ok(templates)
}

// Cells

fn cell(group: &Group, templates: &HashMap<String, Template>) -> Result<Cell> {
    let name = group.name()?.to_string();
    if let Some(unsupported) = group
        .groups
        .iter()
        .find(|child| matches!(&*child.kind, "bus" | "bundle"))
    {
        bail!(
            "line {}: cell {name} has a {} group, which is not supported",
            unsupported.line,
            unsupported.kind
        );
    }

    let in_cell = |error: anyhow::Error| anyhow!("{error:#} (cell {name})");
    let pg_pins = group
        .groups("pg_pin")
        .map(pg_pin)
        .collect::<Result<Vec<_>>>()
        .map_err(in_cell)?;
    let pins = group
        .groups("pin")
        .map(|pin_group| pin(pin_group, templates))
        .collect::<Result<Vec<_>>>()
        .map_err(in_cell)?;

    Ok(Cell {
        area: group.required_number("area")?,
        name,
        pg_pins,
        pins,
    })
}

/// Keeps the attributes other than pg_type and voltage_name in file order
fn pg_pin(group: &Group) -> Result<PgPin> {
    let attributes = group
        .simple
        .iter()
        .filter(|attribute| attribute.name != "pg_type" && attribute.name != "voltage_name")
        .map(|attribute| {
            (
                attribute.name.to_string(),
                attribute.values[0].text.to_string(),
            )
        })
        .collect();
    Ok(PgPin {
        name: group.name()?.to_string(),
        pg_type: group.required_string("pg_type")?,
        voltage_name: group.required_string("voltage_name")?,
        attributes,
    })
}

fn pin(group: &Group, templates: &HashMap<String, Template>) -> Result<Pin> {
    let direction_text = group.required_string("direction")?;
    let direction = match direction_text.as_str() {
        "input" => Direction::Input,
        "output" => Direction::Output,
        "inout" => Direction::Inout,
        "internal" => Direction::Internal,
        _ => bail!(
            "{} has unknown direction {direction_text}",
            group.describe()
        ),
    };

    let timing = group
        .groups("timing")
        .map(|timing_group| timing(timing_group, templates))
        .collect::<Result<Vec<_>>>()?;

    // Take the external loads from the first two-dimensional power table
    let mut power_index_2 = None;
    if direction == Direction::Output {
        let tables = group
            .groups("internal_power")
            .flat_map(|power| power.groups.iter());
        for power_table in tables {
            let table = table(power_table, templates)?;
            if !table.index_2.is_empty() {
                check_load_axis(power_table, templates)?;
                power_index_2 = Some(table.index_2);
                break;
            }
        }
    }

    Ok(Pin {
        name: group.name()?.to_string(),
        direction,
        capacitance: group.number("capacitance")?,
        rise_capacitance: group.number("rise_capacitance")?,
        fall_capacitance: group.number("fall_capacitance")?,
        function: group.string("function")?,
        three_state: group.string("three_state")?,
        max_transition: group.number("max_transition")?,
        max_capacitance: group.number("max_capacitance")?,
        related_power_pin: group.string("related_power_pin")?,
        related_ground_pin: group.string("related_ground_pin")?,
        timing,
        power_index_2,
    })
}

fn timing(group: &Group, templates: &HashMap<String, Template>) -> Result<TimingGroup> {
    let type_text = group.required_string("timing_type")?;
    let timing_type = TimingType::from_liberty(&type_text).ok_or_else(|| {
        anyhow!(
            "{} has unsupported timing_type {type_text}",
            group.describe()
        )
    })?;
    let sense_text = group.required_string("timing_sense")?;
    let timing_sense = TimingSense::from_liberty(&sense_text).ok_or_else(|| {
        anyhow!(
            "{} has unsupported timing_sense {sense_text}",
            group.describe()
        )
    })?;

    let mut tables = BTreeMap::new();
    for table_group in group
        .groups
        .iter()
        .filter(|child| DELAY_TABLES.contains(&&*child.kind))
    {
        let table = table(table_group, templates)?;
        check_delay_axes(table_group, &table, templates)?;
        if tables.insert(table_group.kind.to_string(), table).is_some() {
            bail!(
                "line {}: {} is given twice in {}",
                table_group.line,
                table_group.kind,
                group.describe()
            );
        }
    }

    Ok(TimingGroup {
        related_pin: group.required_string("related_pin")?,
        timing_type,
        timing_sense,
        when: group.string("when")?,
        tables,
    })
}

/// Reads a lookup table. Indices missing from the table are taken from its
/// template, as Liberty specifies.
fn table(group: &Group, templates: &HashMap<String, Template>) -> Result<Table> {
    let template_name = group.name()?;
    let template = templates.get(template_name);
    if template.is_none() && template_name != "scalar" {
        bail!(
            "line {}: {} uses undeclared template {template_name}",
            group.line,
            group.kind
        );
    }

    let index = |name: &str| -> Result<Vec<f64>> {
        let Some(attribute) = group.complex(name)? else {
            let from_template = match name {
                "index_1" => template.and_then(|template| template.index_1.clone()),
                _ => template.and_then(|template| template.index_2.clone()),
            };
            return Ok(from_template.unwrap_or_default());
        };
        let [list] = attribute.values.as_slice() else {
            bail!(
                "line {}: {name} of {} must be one quoted list",
                attribute.line,
                group.kind
            );
        };
        let values = number_list(list, name)?;
        increasing(&values, name, attribute.line)?;
        Ok(values)
    };
    let index_1 = index("index_1")?;
    let index_2 = index("index_2")?;
    if index_1.is_empty() && !index_2.is_empty() {
        bail!(
            "line {}: {} has index_2 without index_1",
            group.line,
            group.kind
        );
    }

    // Shape the values by the indices
    let Some(rows) = group.complex("values")? else {
        if !index_1.is_empty() || !group.simple.is_empty() || !group.complex.is_empty() {
            bail!("line {}: {} has no values", group.line, group.kind);
        }
        return Ok(Table {
            template: template_name.to_string(),
            index_1,
            index_2,
            values: Vec::new(),
        });
    };
    let rows_read = rows
        .values
        .iter()
        .map(|row| number_list(row, "values"))
        .collect::<Result<Vec<_>>>()?;
    let values = if index_2.is_empty() {
        let [row] = rows_read.as_slice() else {
            bail!(
                "line {}: values of one-dimensional {} must be one quoted list",
                rows.line,
                group.kind
            );
        };
        let expected = index_1.len().max(1);
        if row.len() != expected {
            bail!(
                "line {}: values of {} has {} numbers, index_1 has {}",
                rows.line,
                group.kind,
                row.len(),
                index_1.len()
            );
        }
        row.iter().map(|&value| vec![value]).collect()
    } else {
        check_shape(&rows_read, rows, index_1.len(), index_2.len())
            .map_err(|error| anyhow!("{error} in {}", group.kind))?;
        rows_read
    };

    Ok(Table {
        template: template_name.to_string(),
        index_1,
        index_2,
        values,
    })
}

/// Delay and transition tables must run over input slew first and load
/// second, because every later step takes index_1 as slew.
fn check_delay_axes(
    group: &Group,
    table: &Table,
    templates: &HashMap<String, Template>,
) -> Result<()> {
    let Some(template) = templates.get(&table.template) else {
        return Ok(());
    };
    let expected: &[&str] = match table.index_2.is_empty() {
        true if table.index_1.is_empty() => &[],
        true => &[SLEW_VARIABLE],
        false => &[SLEW_VARIABLE, LOAD_VARIABLE],
    };
    if template
        .variables
        .iter()
        .map(String::as_str)
        .take(expected.len())
        .ne(expected.iter().copied())
    {
        bail!(
            "line {}: {} template {} has variables {:?}, expected {expected:?}",
            group.line,
            group.kind,
            table.template,
            template.variables
        );
    }
    Ok(())
}

fn check_load_axis(group: &Group, templates: &HashMap<String, Template>) -> Result<()> {
    let name = group.name()?;
    let variable = templates
        .get(name)
        .and_then(|template| template.variables.get(1));
    if variable.map(String::as_str) != Some(LOAD_VARIABLE) {
        bail!(
            "line {}: {} template {name} has no {LOAD_VARIABLE} as variable_2",
            group.line,
            group.kind
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use std::path::PathBuf;
    use std::sync::OnceLock;
    use std::time::Instant;

    const TARGETS: [&str; 6] = [
        "sky130_fd_sc_hd__ebufn_1",
        "sky130_fd_sc_hd__ebufn_8",
        "sky130_fd_sc_hd__einvp_2",
        "sky130_fd_sc_hd__einvn_4",
        "sky130_fd_sc_hd__mux2_4",
        "sky130_fd_sc_hd__a2bb2o_1",
    ];

    fn typical_path() -> PathBuf {
        let kit =
            Kit::from_env().unwrap_or_else(|error| panic!("kit needed by this test: {error:#}"));
        kit.liberty("tt_025C_1v80")
    }

    fn typical() -> &'static (Header, Vec<Cell>) {
        static TYPICAL: OnceLock<(Header, Vec<Cell>)> = OnceLock::new();
        TYPICAL.get_or_init(|| {
            let path = typical_path();
            let start = Instant::now();
            let result = read_file(&path, &TARGETS).unwrap_or_else(|error| panic!("{error:#}"));
            println!(
                "read {} cells of {} in {:.0?}",
                TARGETS.len(),
                path.display(),
                start.elapsed()
            );
            result
        })
    }

    fn typical_cell(name: &str) -> &'static Cell {
        typical().1.iter().find(|cell| cell.name == name).unwrap()
    }

    fn small() -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/small.lib");
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    /// small.lib with one exact piece of text replaced
    fn changed(from: &str, to: &str) -> String {
        let text = small();
        assert_eq!(
            text.matches(from).count(),
            1,
            "{from:?} must occur once in small.lib"
        );
        text.replacen(from, to, 1)
    }

    fn error_of(text: &str, cells: &[&str]) -> String {
        let error = format!("{:#}", read_str(text, cells).unwrap_err());
        println!("expected error: {error}");
        error
    }

    fn table<'a>(cell: &'a Cell, pin: &str, group: usize, kind: &str) -> &'a Table {
        &cell.pin(pin).unwrap().timing[group].tables[kind]
    }

    #[test]
    fn kit_typical_header() {
        let header = &typical().0;
        assert_eq!(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
        assert_eq!(header.delay_model, "table_lookup");
        assert_eq!((header.time_unit_ns, header.cap_unit_pf), (1.0, 1.0));
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        let thresholds = header.thresholds;
        assert_eq!([thresholds.input_rise, thresholds.input_fall], [50.0, 50.0]);
        assert_eq!(
            [thresholds.output_rise, thresholds.output_fall],
            [50.0, 50.0]
        );
        assert_eq!(
            [thresholds.slew_lower_rise, thresholds.slew_lower_fall],
            [20.0, 20.0]
        );
        assert_eq!(
            [thresholds.slew_upper_rise, thresholds.slew_upper_fall],
            [80.0, 80.0]
        );
        assert_eq!(header.slew_derate, 1.0);
        let waveform = header.driver_waveform.as_ref().unwrap();
        assert_eq!((waveform.slews.len(), waveform.voltages.len()), (8, 3));
        assert_eq!(waveform.times.len(), 8);
        assert!(waveform.times.iter().all(|row| row.len() == 3));
        assert_eq!(waveform.name.as_deref(), Some("ramp"));
        assert_eq!(
            (
                header.nom_process,
                header.nom_voltage,
                header.nom_temperature
            ),
            (1.0, 1.8, 25.0)
        );
        assert_eq!(header.default_operating_conditions, "tt_025C_1v80");
        assert_eq!(header.operating_conditions.len(), 1);
        assert_eq!(header.voltage_map.len(), 8);
        assert_eq!(header.voltage_map[0], ("VSS".to_string(), 0.0));
        assert_eq!(header.default_max_transition, Some(1.5));
    }

    #[test]
    fn kit_ebufn_1() {
        let cell = typical_cell("sky130_fd_sc_hd__ebufn_1");
        assert_eq!(cell.area, 10.0096);
        assert_eq!(cell.pg_pins.len(), 4);
        let vnb = cell.pg_pins.iter().find(|pg| pg.name == "VNB").unwrap();
        assert_eq!(
            (vnb.pg_type.as_str(), vnb.voltage_name.as_str()),
            ("pwell", "VNB")
        );
        assert_eq!(
            vnb.attributes,
            [(
                "physical_connection".to_string(),
                "device_layer".to_string()
            )]
        );

        let z = cell.pin("Z").unwrap();
        assert_eq!(z.direction, Direction::Output);
        assert_eq!(z.function.as_deref(), Some("(A)"));
        assert_eq!(z.three_state.as_deref(), Some("(TE_B)"));
        let arcs: Vec<_> = z
            .timing
            .iter()
            .map(|group| {
                (
                    group.related_pin.as_str(),
                    group.timing_type,
                    group.timing_sense,
                )
            })
            .collect();
        assert_eq!(
            arcs,
            [
                ("A", TimingType::Combinational, TimingSense::PositiveUnate),
                (
                    "TE_B",
                    TimingType::ThreeStateEnable,
                    TimingSense::NegativeUnate
                ),
                (
                    "TE_B",
                    TimingType::ThreeStateDisable,
                    TimingSense::PositiveUnate
                ),
            ]
        );

        let loads = z.power_index_2.as_ref().unwrap();
        assert_eq!((loads[0], *loads.last().unwrap()), (0.0005, 0.07599874));
        let rise = table(cell, "Z", 0, "cell_rise");
        assert_eq!(rise.template, "del_1_7_7");
        assert_eq!(rise.index_2[0], 0.0027599);
        assert_eq!(
            (rise.index_1.len(), rise.index_2.len(), rise.values.len()),
            (7, 7, 7)
        );
        assert_eq!(table(cell, "Z", 2, "rise_transition").values, [[0.0]]);
        assert!(table(cell, "Z", 2, "rise_transition").index_1.is_empty());
        assert_eq!(z.timing[2].tables.len(), 4);

        let a = cell.pin("A").unwrap();
        assert_eq!(a.direction, Direction::Input);
        assert_eq!(
            (a.capacitance, a.rise_capacitance, a.fall_capacitance),
            (Some(0.001807), Some(0.001885), Some(0.00173))
        );
        assert_eq!(a.power_index_2, None);
    }

    #[test]
    fn kit_mux2_4() {
        let cell = typical_cell("sky130_fd_sc_hd__mux2_4");
        let x = cell.pin("X").unwrap();
        assert_eq!(x.function.as_deref(), Some("(A0&!S) | (A1&S)"));
        assert_eq!(x.three_state, None);
        let senses: Vec<_> = x
            .timing
            .iter()
            .filter(|group| group.related_pin == "S")
            .map(|group| group.timing_sense)
            .collect();
        assert_eq!(
            senses,
            [TimingSense::PositiveUnate, TimingSense::NegativeUnate]
        );
    }

    #[test]
    fn kit_every_target_cell() {
        let cells = &typical().1;
        assert_eq!(
            cells
                .iter()
                .map(|cell| cell.name.as_str())
                .collect::<Vec<_>>(),
            TARGETS
        );
        for cell in cells {
            let output = cell
                .pins
                .iter()
                .find(|pin| pin.direction == Direction::Output)
                .unwrap();
            println!(
                "{}: output {} with {} timing groups",
                cell.name,
                output.name,
                output.timing.len()
            );
            assert!(!output.timing.is_empty());
        }
    }

    #[test]
    fn small_header() {
        let (header, cells) = read_str(&small(), &[]).unwrap();
        assert!(cells.is_empty());
        assert_eq!(header.library_name, "demo_lib");
        let thresholds = header.thresholds;
        assert_eq!(
            [
                thresholds.input_rise,
                thresholds.input_fall,
                thresholds.output_rise,
                thresholds.output_fall,
                thresholds.slew_lower_rise,
                thresholds.slew_upper_rise,
                thresholds.slew_lower_fall,
                thresholds.slew_upper_fall,
            ],
            [45.0, 55.0, 48.0, 52.0, 10.0, 90.0, 15.0, 85.0]
        );
        assert_eq!(header.slew_derate, 0.6);
        assert_eq!(
            (
                header.nom_process,
                header.nom_voltage,
                header.nom_temperature
            ),
            (1.05, 1.7, 30.0)
        );
        assert_eq!(
            header.driver_waveform,
            Some(DriverWaveform {
                name: Some("ramp".to_string()),
                slews: vec![0.02, 0.4],
                voltages: vec![0.0, 0.5, 1.0],
                times: vec![vec![0.0, 0.011, 0.023], vec![0.0, 0.21, 0.47]],
            })
        );
        assert_eq!(header.default_operating_conditions, "slow_demo");
        assert_eq!(
            header.operating_conditions[1],
            OperatingConditions {
                name: "slow_demo".to_string(),
                process: 1.1,
                voltage: 1.6,
                temperature: 90.0,
                tree_type: Some("balanced_tree".to_string()),
            }
        );
        assert_eq!(header.operating_conditions[0].temperature, -10.0);
        assert_eq!(header.operating_conditions[0].tree_type, None);
        let map: Vec<_> = header
            .voltage_map
            .iter()
            .map(|(name, volts)| (name.as_str(), *volts))
            .collect();
        assert_eq!(map, [("VPWR", 1.7), ("VGND", 0.0), ("VPB", 1.75)]);
        assert_eq!(header.default_max_transition, Some(2.0));
    }

    #[test]
    fn small_units() {
        let (header, _) = read_str(
            &changed("time_unit : \"1ns\"", "time_unit : \"100ps\""),
            &[],
        )
        .unwrap();
        assert!((header.time_unit_ns - 0.1).abs() < 1e-15);
        let (header, _) =
            read_str(&changed("time_unit : \"1ns\"", "time_unit : \"1ps\""), &[]).unwrap();
        assert!((header.time_unit_ns - 0.001).abs() < 1e-15);
        let (header, _) = read_str(&changed("(1.0, \"pf\")", "(1, \"ff\")"), &[]).unwrap();
        assert_eq!(header.cap_unit_pf, 0.001);
        assert_eq!(header.capacitive_load_unit, (1.0, "ff".to_string()));
        let (header, _) = read_str(&changed("(1.0, \"pf\")", "(10, ff)"), &[]).unwrap();
        assert!((header.cap_unit_pf - 0.01).abs() < 1e-15);
    }

    #[test]
    fn small_cell() {
        let (_, cells) = read_str(&small(), &["tbuf_demo"]).unwrap();
        let cell = &cells[0];
        assert_eq!(cell.area, 4.25);

        // Check power pins keep their other attributes in file order
        let vpwr = &cell.pg_pins[1];
        assert_eq!(
            (
                vpwr.name.as_str(),
                vpwr.pg_type.as_str(),
                vpwr.voltage_name.as_str()
            ),
            ("VPWR", "primary_power", "VPWR")
        );
        let names: Vec<_> = vpwr
            .attributes
            .iter()
            .map(|(name, _)| name.as_str())
            .collect();
        assert_eq!(names, ["physical_connection", "related_bias_pin"]);

        let a = cell.pin("A").unwrap();
        assert_eq!(
            (a.capacitance, a.rise_capacitance, a.fall_capacitance),
            (Some(0.0021), Some(0.0022), Some(0.002))
        );
        assert_eq!(
            (
                a.max_transition,
                a.related_power_pin.as_deref(),
                a.related_ground_pin.as_deref()
            ),
            (Some(1.4), Some("VPWR"), Some("VGND"))
        );
        let y = cell.pin("Y").unwrap();
        assert_eq!(y.max_capacitance, Some(0.08));
        assert_eq!(y.power_index_2, Some(vec![0.001, 0.07]));

        // Check two-dimensional tables
        let rise = table(cell, "Y", 0, "cell_rise");
        assert_eq!(rise.index_1, [0.01, 0.9]);
        assert_eq!(rise.index_2, [0.002, 0.02, 0.09]);
        assert_eq!(rise.values, [[0.11, 0.13, 0.19], [0.31, 0.37, 0.43]]);
        assert_eq!(
            table(cell, "Y", 0, "cell_fall").index_2,
            [1.0, 2.0, 3.0],
            "index_2 from the template"
        );
        assert_eq!(y.timing[0].tables.len(), 3);

        // Check a one-dimensional table indexed by its template
        let enable = &y.timing[1];
        assert_eq!(enable.when.as_deref(), Some("A"));
        let ramp = &enable.tables["cell_rise"];
        assert_eq!(ramp.index_1, [0.05, 0.5, 1.5]);
        assert!(ramp.index_2.is_empty());
        assert_eq!(ramp.values, [[0.21], [0.25], [0.4]]);

        // Check a scalar and an empty scalar
        let disable = &y.timing[2];
        assert_eq!(disable.tables["rise_transition"].values, [[0.0]]);
        let empty = &disable.tables["fall_transition"];
        assert!(empty.index_1.is_empty() && empty.index_2.is_empty() && empty.values.is_empty());
        assert_eq!(empty.template, "scalar");
    }

    #[test]
    fn cells_in_asked_order() {
        let text = changed(
            "timing_type : \"rising_edge\";",
            "timing_type : \"combinational\";\n timing_sense : \"non_unate\";",
        );
        let (_, cells) = read_str(&text, &["flop_demo", "tbuf_demo"]).unwrap();
        assert_eq!(
            cells
                .iter()
                .map(|cell| cell.name.as_str())
                .collect::<Vec<_>>(),
            ["flop_demo", "tbuf_demo"]
        );
        assert_eq!(
            cells[0].pin("Q").unwrap().timing[0].timing_sense,
            TimingSense::NonUnate
        );
    }

    #[test]
    fn missing_file_fails() {
        let error = read_file(Path::new("/nonexistent/demo.lib"), &[])
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("cannot read Liberty file /nonexistent/demo.lib"),
            "{error}"
        );
    }

    #[test]
    fn garbled_file_names_file_and_line() {
        let path = std::env::temp_dir().join(format!("guts-read-{}.lib", std::process::id()));
        std::fs::write(&path, changed("\"0.31, 0.37, 0.43\"", "\"0.31, 0.37\"")).unwrap();
        let result = read_file(&path, &["tbuf_demo"]);
        std::fs::remove_file(&path).unwrap();
        let error = format!("{:#}", result.unwrap_err());
        assert!(
            error.starts_with(&format!("{}: line 115:", path.display())),
            "{error}"
        );
    }

    #[test]
    fn kit_unknown_cell_fails() {
        let path = typical_path();
        let error = format!(
            "{:#}",
            read_file(&path, &["sky130_fd_sc_hd__nosuch_1"]).unwrap_err()
        );
        assert!(error.starts_with(&path.display().to_string()), "{error}");
        assert!(
            error.contains(
                "cell sky130_fd_sc_hd__nosuch_1 is not in library sky130_fd_sc_hd__tt_025C_1v80"
            ),
            "{error}"
        );
    }

    #[test]
    fn unbalanced_braces_fail() {
        let text = small();
        let error = error_of(text.trim_end().strip_suffix('}').unwrap(), &[]);
        assert!(
            error.contains("file ends inside the library group of line 2"),
            "{error}"
        );
        let error = error_of(&format!("{text}}}\n"), &[]);
        assert!(
            error.contains("line 169: text after the end of the library"),
            "{error}"
        );
        let error = error_of(
            &changed(
                "                    values(\"0.0\");\n                }",
                "values(\"0.0\");",
            ),
            &[],
        );
        assert!(error.contains("file ends inside the library"), "{error}");
    }

    #[test]
    fn bad_tables_fail() {
        let cells = ["tbuf_demo"];
        let error = error_of(&changed("\"0.31, 0.37, 0.43\"", "\"0.31, 0.37\""), &cells);
        assert!(
            error.contains(
                "line 115: values has a row of 2 numbers, index_2 has 3 entries in cell_rise"
            ),
            "{error}"
        );
        let error = error_of(
            &changed("\"0.31, 0.37, 0.43\"", "\"0.31, 0.37, 0.43, 0.5\""),
            &cells,
        );
        assert!(error.contains("row of 4 numbers"), "{error}");
        let error = error_of(
            &changed(
                "values(\"0.05, 0.09, 0.27\", \"0.06, 0.1, 0.28\")",
                "values(\"0.05, 0.09, 0.27\")",
            ),
            &cells,
        );
        assert!(
            error.contains("values has 1 rows, index_1 has 2 entries"),
            "{error}"
        );
        let error = error_of(
            &changed(
                "index_2(\"0.002, 0.02, 0.09\");\n                    values(\"0.11",
                "index_2(\"0.002, x, 0.09\");\n                    values(\"0.11",
            ),
            &cells,
        );
        assert!(
            error.contains("line 113: index_2 entry 'x' is not a number"),
            "{error}"
        );
        let error = error_of(
            &changed("values(\"0.21, 0.25, 0.4\")", "values(\"0.21, 0.25\")"),
            &cells,
        );
        assert!(error.contains("has 2 numbers, index_1 has 3"), "{error}");
        let error = error_of(
            &changed("values(\"0.21, 0.25, 0.4\")", "values(\"0.21, 0.25, nan\")"),
            &cells,
        );
        assert!(error.contains("'nan' is not a number"), "{error}");
        let error = error_of(&changed("values(\"0.21, 0.25, 0.4\");", ""), &cells);
        assert!(
            error.contains("line 132: cell_rise has no values"),
            "{error}"
        );
    }

    #[test]
    fn text_in_index_1_fails() {
        let text = changed(
            "cell_rise (\"delay_2x3\") {\n                    index_1(\"0.01, 0.9\");",
            "cell_rise (\"delay_2x3\") {\n                    index_1(\"0.01, fast\");",
        );
        let error = error_of(&text, &["tbuf_demo"]);
        assert!(
            error.contains("line 112: index_1 entry 'fast' is not a number"),
            "{error}"
        );
    }

    #[test]
    fn bad_axes_fail() {
        let cells = ["tbuf_demo"];
        let text = changed(
            "index_1(\"0.01, 0.9\");\n                    index_2(\"0.002, 0.02, 0.09\");\n                    values(\"0.05",
            "index_1(\"0.9, 0.01\");\n                    index_2(\"0.002, 0.02, 0.09\");\n                    values(\"0.05",
        );
        let error = error_of(&text, &cells);
        assert!(
            error.contains("index_1 is not strictly increasing"),
            "{error}"
        );
        let error = error_of(
            &changed("cell_rise (\"slew_3\")", "cell_rise (\"slew_9\")"),
            &cells,
        );
        assert!(error.contains("uses undeclared template slew_9"), "{error}");
        let text = changed(
            "variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1(\"1, 2\");\n        index_2(\"1, 2, 3\");",
            "variable_1 : \"total_output_net_capacitance\";\n        variable_2 : \"input_net_transition\";\n        index_1(\"1, 2\");\n        index_2(\"1, 2, 3\");",
        );
        let error = error_of(&text, &cells);
        assert!(
            error.contains("template delay_2x3 has variables"),
            "{error}"
        );
        let error = error_of(&changed("variable_2 : \"total_output_net_capacitance\";\n        index_1(\"1, 2\");\n        index_2(\"1, 2\");", "variable_2 : \"related_out_total_output_net_capacitance\";\n        index_1(\"1, 2\");\n        index_2(\"1, 2\");"), &cells);
        assert!(
            error.contains("power_2x2 has no total_output_net_capacitance"),
            "{error}"
        );
    }

    #[test]
    fn missing_thresholds_fail() {
        for name in [
            "input_threshold_pct_rise",
            "input_threshold_pct_fall",
            "output_threshold_pct_rise",
            "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise",
            "slew_upper_threshold_pct_rise",
            "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_fall",
        ] {
            let text = small();
            let line = text
                .lines()
                .find(|line| line.trim_start().starts_with(name))
                .unwrap();
            let error = error_of(&changed(line, ""), &[]);
            assert!(
                error.contains(&format!("library demo_lib (line 2) has no {name}")),
                "{error}"
            );
        }
    }

    #[test]
    fn missing_units_and_nominals_fail() {
        for name in [
            "time_unit",
            "voltage_unit",
            "current_unit",
            "leakage_power_unit",
            "pulling_resistance_unit",
            "nom_process",
            "nom_voltage",
            "nom_temperature",
            "slew_derate_from_library",
            "delay_model",
            "default_operating_conditions",
        ] {
            let text = small();
            let line = text
                .lines()
                .find(|line| line.trim_start().starts_with(&format!("{name} :")))
                .unwrap();
            let error = error_of(&changed(line, ""), &[]);
            assert!(error.contains(&format!("has no {name}")), "{error}");
        }
        let error = error_of(&changed("capacitive_load_unit(1.0, \"pf\");", ""), &[]);
        assert!(
            error.contains("library has no capacitive_load_unit"),
            "{error}"
        );
    }

    #[test]
    fn bad_header_values_fail() {
        let error = error_of(&changed("time_unit : \"1ns\"", "time_unit : \"1us\""), &[]);
        assert!(error.contains("time_unit \"1us\" is not one of"), "{error}");
        let error = error_of(&changed("(1.0, \"pf\")", "(1.0, \"nf\")"), &[]);
        assert!(error.contains("is neither pf nor ff"), "{error}");
        let error = error_of(&changed("nom_voltage : 1.7;", "nom_voltage : high;"), &[]);
        assert!(
            error.contains("nom_voltage value 'high' is not a number"),
            "{error}"
        );
        let error = error_of(
            &changed(
                "default_operating_conditions : \"slow_demo\"",
                "default_operating_conditions : \"tt_demo\"",
            ),
            &[],
        );
        assert!(
            error.contains("tt_demo names no operating_conditions group"),
            "{error}"
        );
        let error = error_of(
            &changed(
                "nom_process : 1.05;",
                "nom_process : 1.05;\n    nom_process : 1.0;",
            ),
            &[],
        );
        assert!(error.contains("nom_process is given twice"), "{error}");
        let error = error_of(&changed("\"0.0, 0.21, 0.47\"", "\"0.0, 0.21\""), &[]);
        assert!(error.contains("row of 2 numbers, index_2 has 3"), "{error}");
    }

    #[test]
    fn threshold_limits() {
        let lower = "slew_lower_threshold_pct_fall : 15.0;";
        let error = error_of(&changed(lower, "slew_lower_threshold_pct_fall : 0.0;"), &[]);
        assert!(
            error.contains("slew_lower_threshold_pct_fall 0 is outside (0, 100)"),
            "{error}"
        );
        read_str(
            &changed(lower, "slew_lower_threshold_pct_fall : 0.01;"),
            &[],
        )
        .unwrap();
        let upper = "slew_upper_threshold_pct_rise : 90.0;";
        let error = error_of(
            &changed(upper, "slew_upper_threshold_pct_rise : 100.0;"),
            &[],
        );
        assert!(
            error.contains("slew_upper_threshold_pct_rise 100 is outside (0, 100)"),
            "{error}"
        );
        read_str(
            &changed(upper, "slew_upper_threshold_pct_rise : 99.99;"),
            &[],
        )
        .unwrap();
        let error = error_of(
            &changed(lower, "slew_lower_threshold_pct_fall : 85.0;"),
            &[],
        );
        assert!(
            error.contains(
                "slew_lower_threshold_pct_fall 85 is not below slew_upper_threshold_pct_fall 85"
            ),
            "{error}"
        );
        read_str(
            &changed(lower, "slew_lower_threshold_pct_fall : 84.9;"),
            &[],
        )
        .unwrap();
        let error = error_of(
            &changed(
                "slew_upper_threshold_pct_rise : 90.0;\n    slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise : 9.0;\n    slew_lower_threshold_pct_fall",
            ),
            &[],
        );
        assert!(
            error.contains(
                "slew_lower_threshold_pct_rise 10 is not below slew_upper_threshold_pct_rise 9"
            ),
            "{error}"
        );

        let derate = "slew_derate_from_library : 0.6;";
        let error = error_of(&changed(derate, "slew_derate_from_library : 0.0;"), &[]);
        assert!(
            error.contains("slew_derate_from_library 0 is outside (0, 1]"),
            "{error}"
        );
        let error = error_of(&changed(derate, "slew_derate_from_library : 1.01;"), &[]);
        assert!(
            error.contains("slew_derate_from_library 1.01 is outside (0, 1]"),
            "{error}"
        );
        let (header, _) =
            read_str(&changed(derate, "slew_derate_from_library : 1.0;"), &[]).unwrap();
        assert_eq!(header.slew_derate, 1.0);
    }

    #[test]
    fn unknown_timing_fails() {
        let cells = ["tbuf_demo"];
        let error = error_of(
            &changed(
                "timing_type : \"three_state_enable\"",
                "timing_type : \"three_state_maybe\"",
            ),
            &cells,
        );
        assert!(
            error.contains("unsupported timing_type three_state_maybe"),
            "{error}"
        );
        let error = error_of(
            &changed(
                "timing_sense : \"negative_unate\"",
                "timing_sense : \"sideways_unate\"",
            ),
            &cells,
        );
        assert!(
            error.contains("unsupported timing_sense sideways_unate"),
            "{error}"
        );
        let error = error_of(&changed("timing_sense : \"negative_unate\";", ""), &cells);
        assert!(error.contains("has no timing_sense"), "{error}");
        let error = error_of(&small(), &["flop_demo"]);
        assert!(
            error.contains("unsupported timing_type rising_edge"),
            "{error}"
        );
    }

    #[test]
    fn bad_cells_fail() {
        let cells = ["tbuf_demo"];
        let error = error_of(
            &changed("cell (\"flop_demo\")", "cell (\"tbuf_demo\")"),
            &cells,
        );
        assert!(
            error.contains("line 149: cell tbuf_demo is defined twice"),
            "{error}"
        );
        let error = error_of(
            &changed("area : 4.25;", "area : 4.25;\n bus (\"D\") {\n }"),
            &cells,
        );
        assert!(
            error.contains("cell tbuf_demo has a bus group, which is not supported"),
            "{error}"
        );
        let error = error_of(&changed("area : 4.25;", ""), &cells);
        assert!(
            error.contains("cell tbuf_demo (line 64) has no area"),
            "{error}"
        );
        let error = error_of(
            &changed(
                "direction : \"output\";\n            function : \"(A)\"",
                "direction : \"sideways\";\n            function : \"(A)\"",
            ),
            &cells,
        );
        assert!(
            error.contains("pin Y (line 94) has unknown direction sideways (cell tbuf_demo)"),
            "{error}"
        );
        let error = error_of(&changed("voltage_name : \"VGND\";", ""), &cells);
        assert!(
            error.contains("pg_pin VGND (line 70) has no voltage_name (cell tbuf_demo)"),
            "{error}"
        );
        let error = error_of(
            &changed(
                "rise_transition (\"scalar\") {",
                "rise_transition (\"scalar\") {\n index_2(\"0.1, 0.2\");",
            ),
            &cells,
        );
        assert!(
            error.contains("rise_transition has index_2 without index_1"),
            "{error}"
        );
    }

    #[test]
    fn continued_strings_are_joined() {
        let text = changed(
            "function : \"(A)\";",
            "function : \"(A \\\n              & 1)\";",
        );
        let (_, cells) = read_str(&text, &["tbuf_demo"]).unwrap();
        assert_eq!(
            cells[0].pin("Y").unwrap().function.as_deref(),
            Some("(A & 1)")
        );
    }

    #[test]
    fn unknown_cell_fails() {
        let error = error_of(&small(), &["tbuf_demo", "absent_demo"]);
        assert!(
            error.contains("cell absent_demo is not in library demo_lib"),
            "{error}"
        );
    }

    #[test]
    fn syntax_faults_fail() {
        let error = error_of(&changed("function : \"(A)\";", "function : \"(A);"), &[]);
        assert!(
            error.contains("line 97: expected an attribute or group name, found '('"),
            "{error}"
        );
        let error = error_of(
            &changed(
                "values(\"0.12, 0.14, 0.2\", \"0.32, 0.38, 0.44\");",
                "values(\"0.12, 0.14, 0.2\", \\ \"0.32, 0.38, 0.44\");",
            ),
            &[],
        );
        assert!(error.contains("line 119: stray backslash"), "{error}");
        let error = error_of(
            &changed(
                "timing_type : \"rising_edge\";",
                "timing_type : \"rising_edge;",
            ),
            &[],
        );
        assert!(error.contains("quoted string is never closed"), "{error}");
        let error = error_of(&changed("area : 4.25;", "area 4.25;"), &[]);
        assert!(
            error.contains("line 65: expected ':' or '(' after 'area'"),
            "{error}"
        );
        let error = error_of(
            &changed(
                "define(demo_option,library,string);",
                "define(demo_option,,string);",
            ),
            &[],
        );
        assert!(
            error.contains("line 3: unexpected ',' in define"),
            "{error}"
        );
        let error = error_of(
            &changed("Every number is made up. */", "Every number is made up."),
            &[],
        );
        assert!(error.contains("line 1: comment is never closed"), "{error}");
    }
}
