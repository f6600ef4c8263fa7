// Liberty writer

use super::tables::check_table;
use super::{Cell, DriverWaveform, Header, PgPin, Pin, Table, TimingGroup};
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeSet;

/// Process, voltage and temperature of one written library
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    /// Corner name as in the library name (tt_025C_1v80)
    pub name: String,
    /// Process corner letters (tt)
    pub process_name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
}

/// Timing tables in the order they are written
const TABLE_NAMES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

const WAVEFORM_TEMPLATE: &str = "driver_waveform_template";

/// Slack when a voltage_map entry is compared with nom_voltage
const VOLTAGE_MATCH: f64 = 1e-9;

struct Output {
    text: String,
    depth: usize,
}

impl Output {
    fn line(&mut self, line: &str) {
        for _ in 0..self.depth {
            self.text.push_str("    ");
        }
        self.text.push_str(line);
        self.text.push('\n');
    }

    fn open(&mut self, line: &str) {
        self.line(&format!("{line} {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }

    fn number(&mut self, attribute: &str, value: f64) -> Result<()> {
        let value = number(value).with_context(|| format!("attribute {attribute}"))?;
        self.line(&format!("{attribute} : {value};"));
        Ok(())
    }

    fn string(&mut self, attribute: &str, value: &str) -> Result<()> {
        check_text(attribute, value)?;
        self.line(&format!("{attribute} : \"{value}\";"));
        Ok(())
    }
}

/// Formats a number with 10 decimals as the shipped Liberty does
fn number(value: f64) -> Result<String> {
    ensure!(value.is_finite(), "value {value} is not a finite number");

    // write negative zero as zero
    let value = if value == 0.0 { 0.0 } else { value };
    Ok(format!("{value:.10}"))
}

fn number_list(values: &[f64]) -> Result<String> {
    let formatted = values.iter().map(|&value| number(value)).collect::<Result<Vec<_>>>()?;
    Ok(formatted.join(", "))
}

fn check_name(kind: &str, name: &str) -> Result<()> {
    ensure!(
        !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'),
        "{kind} name {name:?} must match [A-Za-z0-9_]+"
    );
    Ok(())
}

/// Refuses text that would break out of a quoted Liberty string
fn check_text(kind: &str, text: &str) -> Result<()> {
    ensure!(
        text.chars().all(|c| !c.is_control() && c != '"' && c != '\\'),
        "{kind} text {text:?} holds a quote, backslash or control character"
    );
    Ok(())
}

/// Refuses a note that would end its comment early or span lines
fn check_note(note: &str) -> Result<()> {
    ensure!(
        !note.contains("*/") && !note.chars().any(char::is_control),
        "note {note:?} holds */, a newline or a control character"
    );
    Ok(())
}

/// Refuses a Boolean expression with characters outside names and operators
fn check_expression(kind: &str, text: &str) -> Result<()> {
    ensure!(
        !text.trim().is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || "_ !'&*|+^()".contains(c)),
        "{kind} expression {text:?} may hold only names, spaces and the operators ! ' & * | + ^ ( )"
    );
    Ok(())
}

fn template_name(table: &Table) -> String {
    format!("guts_{}x{}", table.index_1.len(), table.index_2.len())
}

fn is_scalar(table: &Table) -> bool {
    table.index_1.is_empty() && table.index_2.is_empty()
}

/// Writes one library for the corner from the shipped header facts and the
/// cells. The first line is the comment `/* generated */`. Every grid table
/// is written against a template named after its shape (guts_7x9), whatever
/// its own template field holds, and scalar tables against "scalar".
pub fn write_library(header: &Header, corner: &Corner, cells: &[Cell], generated: &str) -> Result<String> {
    // check the names and notice
    check_name("corner", &corner.name)?;
    check_name("process", &corner.process_name)?;
    ensure!(
        !generated.contains("*/") && !generated.contains('\n') && check_text("comment", generated).is_ok(),
        "generated comment {generated:?} must be one line without */, quotes or backslashes"
    );
    let mut output = Output { text: String::new(), depth: 0 };

    // write the comment block
    output.line(&format!("/* {generated} */"));
    output.line(&format!(
        "/* Corner {}: process {} ({}), {} V, {} C */",
        corner.name,
        corner.process_name,
        number(corner.process)?,
        number(corner.voltage)?,
        number(corner.temperature)?
    ));
    output.line("");

    // open the library and header
    output.open(&format!("library (\"guts__{}\")", corner.name));
    write_header(&mut output, header, corner)?;

    // collect the table shapes
    let mut shapes = BTreeSet::new();
    for cell in cells {
        for pin in &cell.pins {
            for group in &pin.timing {
                for table in group.tables.values().filter(|table| !is_scalar(table)) {
                    shapes.insert((table.index_1.len(), table.index_2.len()));
                }
            }
        }
    }

    // write a template for each
    for &(rows, columns) in &shapes {
        output.open(&format!("lu_table_template (\"guts_{rows}x{columns}\")"));
        output.line("variable_1 : input_net_transition;");
        output.line("variable_2 : total_output_net_capacitance;");
        output.line(&format!("index_1 (\"{}\");", placeholders(rows)));
        output.line(&format!("index_2 (\"{}\");", placeholders(columns)));
        output.close();
    }

    // write the cells
    let waveform = header.driver_waveform.as_ref().and_then(|waveform| waveform.name.as_deref());
    let supplies: BTreeSet<&str> = header.voltage_map.iter().map(|(name, _)| name.as_str()).collect();
    let mut written = BTreeSet::new();
    for cell in cells {
        ensure!(written.insert(cell.name.as_str()), "cell {} appears twice", cell.name);
        write_cell(&mut output, cell, waveform, &supplies).with_context(|| format!("cell {}", cell.name))?;
    }

    // close the library
    output.close();
    Ok(output.text)
}

fn placeholders(count: usize) -> String {
    (1..=count).map(|k| k.to_string()).collect::<Vec<_>>().join(", ")
}

fn write_header(output: &mut Output, header: &Header, corner: &Corner) -> Result<()> {
    // write the units
    output.string("delay_model", &header.delay_model)?;
    output.string("time_unit", &header.time_unit)?;
    output.string("voltage_unit", &header.voltage_unit)?;
    output.string("current_unit", &header.current_unit)?;
    output.string("pulling_resistance_unit", &header.pulling_resistance_unit)?;
    output.string("leakage_power_unit", &header.leakage_power_unit)?;
    let (multiplier, unit) = &header.capacitive_load_unit;
    check_text("capacitive_load_unit", unit)?;
    output.line(&format!("capacitive_load_unit ({}, \"{unit}\");", number(*multiplier)?));

    // write the thresholds
    let thresholds = &header.thresholds;
    output.number("input_threshold_pct_rise", thresholds.input_rise)?;
    output.number("input_threshold_pct_fall", thresholds.input_fall)?;
    output.number("output_threshold_pct_rise", thresholds.output_rise)?;
    output.number("output_threshold_pct_fall", thresholds.output_fall)?;
    output.number("slew_lower_threshold_pct_rise", thresholds.slew_lower_rise)?;
    output.number("slew_upper_threshold_pct_rise", thresholds.slew_upper_rise)?;
    output.number("slew_lower_threshold_pct_fall", thresholds.slew_lower_fall)?;
    output.number("slew_upper_threshold_pct_fall", thresholds.slew_upper_fall)?;
    output.number("slew_derate_from_library", header.slew_derate)?;

    // write the operating conditions
    output.number("nom_process", header.nom_process)?;
    output.number("nom_voltage", corner.voltage)?;
    output.number("nom_temperature", corner.temperature)?;
    output.open(&format!("operating_conditions (\"{}\")", corner.name));
    output.number("process", corner.process)?;
    output.number("voltage", corner.voltage)?;
    output.number("temperature", corner.temperature)?;
    output.string("tree_type", "balanced_tree")?;
    output.close();
    output.string("default_operating_conditions", &corner.name)?;

    // rewrite supplies, keep grounds
    ensure!(!header.voltage_map.is_empty(), "header has no voltage_map");
    let slack = VOLTAGE_MATCH * header.nom_voltage.abs();
    for (name, voltage) in &header.voltage_map {
        check_name("voltage_map", name)?;
        let value = if (voltage - header.nom_voltage).abs() <= slack { corner.voltage } else { *voltage };
        output.line(&format!("voltage_map (\"{name}\", {});", number(value)?));
    }

    // write the driver waveform
    if let Some(waveform) = &header.driver_waveform {
        write_waveform(output, waveform).context("normalized_driver_waveform")?;
    }
    Ok(())
}

fn write_waveform(output: &mut Output, waveform: &DriverWaveform) -> Result<()> {
    // check its shape
    ensure!(
        !waveform.slews.is_empty() && !waveform.voltages.is_empty(),
        "driver waveform has {} slews and {} voltages",
        waveform.slews.len(),
        waveform.voltages.len()
    );
    ensure!(
        waveform.times.len() == waveform.slews.len()
            && waveform.times.iter().all(|row| row.len() == waveform.voltages.len()),
        "driver waveform times do not match its {} slews by {} voltages",
        waveform.slews.len(),
        waveform.voltages.len()
    );

    // declare its template
    output.open(&format!("lu_table_template (\"{WAVEFORM_TEMPLATE}\")"));
    output.line("variable_1 : input_net_transition;");
    output.line("variable_2 : normalized_voltage;");
    output.line(&format!("index_1 (\"{}\");", placeholders(waveform.slews.len())));
    output.line(&format!("index_2 (\"{}\");", placeholders(waveform.voltages.len())));
    output.close();

    // write the waveform
    output.open(&format!("normalized_driver_waveform (\"{WAVEFORM_TEMPLATE}\")"));
    if let Some(name) = &waveform.name {
        check_name("driver_waveform_name", name)?;
        output.string("driver_waveform_name", name)?;
    }
    output.line(&format!("index_1 (\"{}\");", number_list(&waveform.slews)?));
    output.line(&format!("index_2 (\"{}\");", number_list(&waveform.voltages)?));
    write_values(output, &waveform.times)?;
    output.close();
    Ok(())
}

/// Writes values ("..", \ "..") with one quoted row a line
fn write_values(output: &mut Output, rows: &[Vec<f64>]) -> Result<()> {
    let rows = rows.iter().map(|row| number_list(row).map(|list| format!("\"{list}\""))).collect::<Result<Vec<_>>>()?;
    let last = rows.len() - 1;
    for (k, row) in rows.iter().enumerate() {
        let lead = if k == 0 { "values (" } else { "    " };
        let tail = if k == last { ");" } else { ", \\" };
        output.line(&format!("{lead}{row}{tail}"));
    }
    Ok(())
}

fn write_cell(output: &mut Output, cell: &Cell, waveform: Option<&str>, supplies: &BTreeSet<&str>) -> Result<()> {
    // check the cell name and notes
    check_name("cell", &cell.name)?;
    for note in &cell.notes {
        check_note(note)?;
    }

    // check the pin names
    ensure!(!cell.pins.is_empty(), "cell has no pins");
    let mut seen = BTreeSet::new();
    for pin in &cell.pins {
        check_name("pin", &pin.name)?;
        ensure!(seen.insert(pin.name.as_str()), "pin {} appears twice", pin.name);
    }

    // write the notes and cell attributes
    output.open(&format!("cell (\"{}\")", cell.name));
    for note in &cell.notes {
        output.line(&format!("/* {note} */"));
    }
    if cell.dont_use {
        output.line("dont_use : true;");
    }
    output.number("area", cell.area)?;
    if let Some(name) = waveform {
        output.string("driver_waveform_rise", name)?;
        output.string("driver_waveform_fall", name)?;
    }

    // write the pg pins
    for pg_pin in &cell.pg_pins {
        ensure!(
            supplies.contains(pg_pin.voltage_name.as_str()),
            "pg_pin {} names voltage {}, which the voltage_map lacks",
            pg_pin.name,
            pg_pin.voltage_name
        );
        write_pg_pin(output, pg_pin).with_context(|| format!("pg_pin {}", pg_pin.name))?;
    }

    // write the pins
    for pin in &cell.pins {
        write_pin(output, cell, pin).with_context(|| format!("pin {}", pin.name))?;
    }
    output.close();
    Ok(())
}

fn write_pg_pin(output: &mut Output, pg_pin: &PgPin) -> Result<()> {
    check_name("pg_pin", &pg_pin.name)?;
    check_name("voltage_name", &pg_pin.voltage_name)?;
    output.open(&format!("pg_pin (\"{}\")", pg_pin.name));
    output.string("pg_type", &pg_pin.pg_type)?;
    output.string("voltage_name", &pg_pin.voltage_name)?;
    for (attribute, value) in &pg_pin.attributes {
        check_name("pg_pin attribute", attribute)?;
        output.string(attribute, value)?;
    }
    output.close();
    Ok(())
}

fn write_pin(output: &mut Output, cell: &Cell, pin: &Pin) -> Result<()> {
    // open the pin
    output.open(&format!("pin (\"{}\")", pin.name));
    output.string("direction", pin.direction.liberty_name())?;

    // write the capacitances
    let numbers = [
        ("capacitance", pin.capacitance),
        ("rise_capacitance", pin.rise_capacitance),
        ("fall_capacitance", pin.fall_capacitance),
    ];
    for (attribute, value) in numbers {
        if let Some(value) = value {
            output.number(attribute, value)?;
        }
    }

    // write the function and three_state
    if let Some(function) = &pin.function {
        check_expression("function", function)?;
        output.string("function", function)?;
    }
    if let Some(three_state) = &pin.three_state {
        check_expression("three_state", three_state)?;
        output.string("three_state", three_state)?;
    }

    // write the limits
    let limits = [("max_transition", pin.max_transition), ("max_capacitance", pin.max_capacitance)];
    for (attribute, value) in limits {
        if let Some(value) = value {
            output.number(attribute, value)?;
        }
    }

    // name the power pins
    for (attribute, value) in
        [("related_power_pin", &pin.related_power_pin), ("related_ground_pin", &pin.related_ground_pin)]
    {
        if let Some(name) = value {
            check_name(attribute, name)?;
            output.string(attribute, name)?;
        }
    }

    // write the timing groups
    for group in &pin.timing {
        write_timing(output, cell, group)
            .with_context(|| format!("timing from {} ({})", group.related_pin, group.timing_type.liberty_name()))?;
    }
    output.close();
    Ok(())
}

fn write_timing(output: &mut Output, cell: &Cell, group: &TimingGroup) -> Result<()> {
    // check related pin and tables
    check_name("related pin", &group.related_pin)?;
    ensure!(cell.pin(&group.related_pin).is_some(), "related pin {} is not a pin of the cell", group.related_pin);
    if let Some(name) = group.tables.keys().find(|name| !TABLE_NAMES.contains(&name.as_str())) {
        bail!("timing table {name} is not one of {}", TABLE_NAMES.join(", "));
    }

    // write the group
    output.open("timing ()");
    output.string("related_pin", &group.related_pin)?;
    output.string("timing_type", group.timing_type.liberty_name())?;
    output.string("timing_sense", group.timing_sense.liberty_name())?;
    if let Some(when) = &group.when {
        check_expression("when", when)?;
        output.string("when", when)?;
    }

    // write the tables in order
    for name in TABLE_NAMES {
        if let Some(table) = group.tables.get(name) {
            write_table(output, name, table).with_context(|| format!("table {name}"))?;
        }
    }
    output.close();
    Ok(())
}

fn write_table(output: &mut Output, name: &str, table: &Table) -> Result<()> {
    // write a scalar table
    if is_scalar(table) {
        ensure!(table.values.len() == 1 && table.values[0].len() == 1, "scalar table must hold exactly one value");
        output.line(&format!("{name} (\"scalar\") {{ values (\"{}\"); }}", number(table.values[0][0])?));
        return Ok(());
    }

    // write a grid table
    check_table(table)?;
    let index_1 = number_list(&table.index_1)?;
    let index_2 = number_list(&table.index_2)?;
    check_written_index("index_1", &index_1)?;
    check_written_index("index_2", &index_2)?;
    output.open(&format!("{name} (\"{}\")", template_name(table)));
    output.line(&format!("index_1 (\"{index_1}\");"));
    output.line(&format!("index_2 (\"{index_2}\");"));
    write_values(output, &table.values)?;
    output.close();
    Ok(())
}

/// Refuses an index whose points merge once rounded to 10 decimals, because
/// a refined grid can hold points closer than the written resolution
fn check_written_index(name: &str, list: &str) -> Result<()> {
    let points: Vec<&str> = list.split(", ").collect();
    if let Some(pair) = points.windows(2).find(|pair| pair[1].parse::<f64>().ok() <= pair[0].parse::<f64>().ok()) {
        bail!("{name} points {} and {} are not increasing once written", pair[0], pair[1]);
    }
    Ok(())
}
