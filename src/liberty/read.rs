// Liberty reader

use super::parse::{number, number_list, parse_library, parse_number, Attribute, Group};
use super::{
    Cell, Direction, DriverWaveform, Header, OperatingConditions, PgPin, Pin, Table, Thresholds, TimingGroup,
    TimingSense, TimingType,
};
use anyhow::{anyhow, bail, Result};
use std::collections::{BTreeMap, HashMap, HashSet};
use std::path::Path;

const DELAY_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
const SLEW_VARIABLE: &str = "input_net_transition";
const LOAD_VARIABLE: &str = "total_output_net_capacitance";

/// Reads the header and the named cells of a Liberty file. Cells come back
/// in the order asked for.
pub fn read_file(path: &Path, cells: &[&str]) -> Result<(Header, Vec<Cell>)> {
    from_file(path, |text| read_str(text, cells))
}

pub fn read_str(text: &str, cells: &[&str]) -> Result<(Header, Vec<Cell>)> {
    // parse, keeping the named cells
    if let Some(twice) = cells.iter().enumerate().find_map(|(k, name)| cells[..k].contains(name).then_some(name)) {
        bail!("cell {twice} is asked for twice");
    }
    let library = parse_library(text, &|name| cells.contains(&name))?;
    let templates = templates(&library)?;
    let header = header(&library)?;

    // collect the wanted cell groups, refusing one without a name
    let mut found: HashMap<&str, &Group> = HashMap::new();
    for group in library.groups("cell") {
        let name = group.name()?;
        if found.insert(name, group).is_some() {
            bail!("line {}: cell {name} is defined twice", group.line);
        }
    }

    // return them in order
    let mut result = Vec::with_capacity(cells.len());
    for name in cells {
        let group = found.get(name).ok_or_else(|| anyhow!("cell {name} is not in library {}", header.library_name))?;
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
    // parse every cell
    let library = parse_library(text, &|_| true)?;
    let templates = templates(&library)?;
    let header = header(&library)?;

    // refuse repeated cells first
    let mut names = HashSet::new();
    for group in library.groups("cell") {
        let name = group.name()?;
        if !names.insert(name) {
            bail!("line {}: cell {name} is defined twice", group.line);
        }
    }

    // read cells in file order
    let cells = library.groups("cell").map(|group| cell(group, &templates)).collect::<Result<Vec<_>>>()?;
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
    // read the time unit
    let time_unit = library.required_string("time_unit")?;
    let time_unit_ns = time_unit_ns(&time_unit)
        .ok_or_else(|| anyhow!("time_unit \"{time_unit}\" is not one of 1ps, 10ps, 100ps, 1ns"))?;

    // read the capacitive load unit
    let load =
        library.complex("capacitive_load_unit")?.ok_or_else(|| anyhow!("library has no capacitive_load_unit"))?;
    let [multiplier, unit] = load.values.as_slice() else {
        bail!("line {}: capacitive_load_unit needs a multiplier and a unit", load.line);
    };
    let multiplier = number(multiplier, "capacitive_load_unit")?;
    if !(multiplier.is_finite() && multiplier > 0.0) {
        bail!("line {}: capacitive_load_unit multiplier {multiplier} is not above zero", load.line);
    }
    let unit_pf = match unit.text.to_ascii_lowercase().as_str() {
        "pf" => 1.0,
        "ff" => 1e-3,
        _ => bail!("line {}: capacitive_load_unit unit {} is neither pf nor ff", load.line, unit.describe()),
    };

    // read the thresholds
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

    // check the slew derate
    let slew_derate = library.required_number("slew_derate_from_library")?;
    if !(slew_derate > 0.0 && slew_derate <= 1.0) {
        bail!("slew_derate_from_library {slew_derate} is outside (0, 1]");
    }

    // read the operating conditions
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
    if !operating_conditions.iter().any(|conditions| conditions.name == default_operating_conditions) {
        bail!("default_operating_conditions {default_operating_conditions} names no operating_conditions group");
    }

    // read the voltage map
    let mut voltage_map = Vec::new();
    for attribute in library.complex.iter().filter(|attribute| attribute.name == "voltage_map") {
        let [name, voltage] = attribute.values.as_slice() else {
            bail!("line {}: voltage_map needs a name and a voltage", attribute.line);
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
    // check each percentage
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

    // order each slew pair
    for (edge, lower, upper) in [
        ("rise", thresholds.slew_lower_rise, thresholds.slew_upper_rise),
        ("fall", thresholds.slew_lower_fall, thresholds.slew_upper_fall),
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
    match (digits, scale == 1.0) {
        ("1", _) | ("10" | "100", false) => Some(parse_number(digits)? * scale),
        _ => None,
    }
}

/// The first normalized_driver_waveform group, if any
fn driver_waveform(library: &Group) -> Result<Option<DriverWaveform>> {
    let Some(group) = library.groups("normalized_driver_waveform").next() else {
        return Ok(None);
    };
    let within = group.describe();
    // read an index
    let index = |name: &str| -> Result<Vec<f64>> {
        let attribute = group.complex(name)?.ok_or_else(|| anyhow!("{within} has no {name}"))?;
        let [list] = attribute.values.as_slice() else {
            bail!("line {}: {name} must be one quoted list", attribute.line);
        };
        let values = number_list(list, name)?;
        increasing(&values, name, attribute.line)?;
        Ok(values)
    };

    // read the indices and times
    let slews = index("index_1")?;
    let voltages = index("index_2")?;
    let rows = group.complex("values")?.ok_or_else(|| anyhow!("{within} has no values"))?;
    let times = rows.values.iter().map(|row| number_list(row, "values")).collect::<Result<Vec<_>>>()?;
    check_shape(&times, rows, slews.len(), voltages.len())?;
    Ok(Some(DriverWaveform { name: group.string("driver_waveform_name")?, slews, voltages, times }))
}

fn check_shape(values: &[Vec<f64>], attribute: &Attribute, rows: usize, columns: usize) -> Result<()> {
    if values.len() != rows {
        bail!("line {}: values has {} rows, index_1 has {rows} entries", attribute.line, values.len());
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
    let groups = library.groups("lu_table_template").chain(library.groups("power_lut_template"));
    for group in groups {
        // list the variables
        let mut variables = Vec::new();
        for name in ["variable_1", "variable_2", "variable_3"] {
            if let Some(variable) = group.string(name)? {
                variables.push(variable);
            }
        }

        // read the indices
        let index = |name: &str| -> Result<Option<Vec<f64>>> {
            let Some(attribute) = group.complex(name)? else {
                return Ok(None);
            };
            let [list] = attribute.values.as_slice() else {
                bail!("line {}: {name} must be one quoted list", attribute.line);
            };
            Ok(Some(number_list(list, name)?))
        };
        let template = Template { variables, index_1: index("index_1")?, index_2: index("index_2")? };
        templates.insert(group.name()?.to_string(), template);
    }
    Ok(templates)
}

// Cells

fn cell(group: &Group, templates: &HashMap<String, Template>) -> Result<Cell> {
    let name = group.name()?.to_string();
    // refuse buses and bundles
    if let Some(unsupported) = group.groups.iter().find(|child| matches!(&*child.kind, "bus" | "bundle")) {
        bail!("line {}: cell {name} has a {} group, which is not supported", unsupported.line, unsupported.kind);
    }

    // read the pins
    let in_cell = |error: anyhow::Error| anyhow!("{error:#} (cell {name})");
    let pg_pins = group.groups("pg_pin").map(pg_pin).collect::<Result<Vec<_>>>().map_err(in_cell)?;
    let pins =
        group.groups("pin").map(|pin_group| pin(pin_group, templates)).collect::<Result<Vec<_>>>().map_err(in_cell)?;

    Ok(Cell {
        area: group.required_number("area")?,
        dont_use: dont_use(group).map_err(in_cell)?,
        notes: Vec::new(),
        name,
        pg_pins,
        pins,
    })
}

fn dont_use(group: &Group) -> Result<bool> {
    match group.simple("dont_use")? {
        None => Ok(false),
        Some(token) if token.text == "true" => Ok(true),
        Some(token) if token.text == "false" => Ok(false),
        Some(token) => bail!("line {}: dont_use value {} is neither true nor false", token.line, token.describe()),
    }
}

/// Keeps the attributes other than pg_type and voltage_name in file order
fn pg_pin(group: &Group) -> Result<PgPin> {
    let attributes = group
        .simple
        .iter()
        .filter(|attribute| attribute.name != "pg_type" && attribute.name != "voltage_name")
        .map(|attribute| (attribute.name.to_string(), attribute.values[0].text.to_string()))
        .collect();
    Ok(PgPin {
        name: group.name()?.to_string(),
        pg_type: group.required_string("pg_type")?,
        voltage_name: group.required_string("voltage_name")?,
        attributes,
    })
}

fn pin(group: &Group, templates: &HashMap<String, Template>) -> Result<Pin> {
    // read the direction
    let direction_text = group.required_string("direction")?;
    let direction = match direction_text.as_str() {
        "input" => Direction::Input,
        "output" => Direction::Output,
        "inout" => Direction::Inout,
        "internal" => Direction::Internal,
        _ => bail!("{} has unknown direction {direction_text}", group.describe()),
    };

    // read the timing groups
    let timing =
        group.groups("timing").map(|timing_group| timing(timing_group, templates)).collect::<Result<Vec<_>>>()?;

    // take the external loads
    let mut power_index_2 = None;
    if direction == Direction::Output {
        let tables = group.groups("internal_power").flat_map(|power| power.groups.iter());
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
    // read type and sense
    let type_text = group.required_string("timing_type")?;
    let timing_type = TimingType::from_liberty(&type_text)
        .ok_or_else(|| anyhow!("{} has unsupported timing_type {type_text}", group.describe()))?;
    let sense_text = group.required_string("timing_sense")?;
    let timing_sense = TimingSense::from_liberty(&sense_text)
        .ok_or_else(|| anyhow!("{} has unsupported timing_sense {sense_text}", group.describe()))?;

    // read the delay tables
    let mut tables = BTreeMap::new();
    for table_group in group.groups.iter().filter(|child| DELAY_TABLES.contains(&&*child.kind)) {
        let table = table(table_group, templates)?;
        check_delay_axes(table_group, &table, templates)?;
        if tables.insert(table_group.kind.to_string(), table).is_some() {
            bail!("line {}: {} is given twice in {}", table_group.line, table_group.kind, group.describe());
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
    // find the template
    let template_name = group.name()?;
    let template = templates.get(template_name);
    if template.is_none() && template_name != "scalar" {
        bail!("line {}: {} uses undeclared template {template_name}", group.line, group.kind);
    }

    // take each index
    let index = |name: &str| -> Result<Vec<f64>> {
        let Some(attribute) = group.complex(name)? else {
            let from_template = match name {
                "index_1" => template.and_then(|template| template.index_1.clone()),
                _ => template.and_then(|template| template.index_2.clone()),
            };
            return Ok(from_template.unwrap_or_default());
        };
        let [list] = attribute.values.as_slice() else {
            bail!("line {}: {name} of {} must be one quoted list", attribute.line, group.kind);
        };
        let values = number_list(list, name)?;
        increasing(&values, name, attribute.line)?;
        Ok(values)
    };
    let index_1 = index("index_1")?;
    let index_2 = index("index_2")?;

    // refuse index_2 alone
    if index_1.is_empty() && !index_2.is_empty() {
        bail!("line {}: {} has index_2 without index_1", group.line, group.kind);
    }

    // shape the values
    let Some(rows) = group.complex("values")? else {
        if !index_1.is_empty() || !group.simple.is_empty() || !group.complex.is_empty() {
            bail!("line {}: {} has no values", group.line, group.kind);
        }
        return Ok(Table { template: template_name.to_string(), index_1, index_2, values: Vec::new() });
    };
    let rows_read = rows.values.iter().map(|row| number_list(row, "values")).collect::<Result<Vec<_>>>()?;

    // shape one or two dimensions
    let values = if index_2.is_empty() {
        let [row] = rows_read.as_slice() else {
            bail!("line {}: values of one-dimensional {} must be one quoted list", rows.line, group.kind);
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

    Ok(Table { template: template_name.to_string(), index_1, index_2, values })
}

/// Delay and transition tables must run over input slew first and load
/// second, because every later step takes index_1 as slew.
fn check_delay_axes(group: &Group, table: &Table, templates: &HashMap<String, Template>) -> Result<()> {
    // skip tables without a template
    let Some(template) = templates.get(&table.template) else {
        return Ok(());
    };

    // expect slew, then load
    let expected: &[&str] = match table.index_2.is_empty() {
        true if table.index_1.is_empty() => &[],
        true => &[SLEW_VARIABLE],
        false => &[SLEW_VARIABLE, LOAD_VARIABLE],
    };

    // compare with the template
    if template.variables.iter().map(String::as_str).take(expected.len()).ne(expected.iter().copied()) {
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
    let variable = templates.get(name).and_then(|template| template.variables.get(1));
    if variable.map(String::as_str) != Some(LOAD_VARIABLE) {
        bail!("line {}: {} template {name} has no {LOAD_VARIABLE} as variable_2", group.line, group.kind);
    }
    Ok(())
}
