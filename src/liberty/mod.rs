// Liberty data model

pub mod build;
pub mod parse;
pub mod read;
pub mod tables;
pub mod write;

use std::collections::BTreeMap;

/// Library-level facts of the shipped header. Times are in ns and
/// capacitances in pF once scaled by the units below.
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub library_name: String,
    pub delay_model: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    /// Multiplier and unit name of capacitive_load_unit, as written (1, "pf")
    pub capacitive_load_unit: (f64, String),
    /// Time unit in ns (1.0 for "1ns")
    pub time_unit_ns: f64,
    /// Capacitive load unit in pF (1.0 for 1 pf)
    pub cap_unit_pf: f64,
    pub thresholds: Thresholds,
    pub slew_derate: f64,
    pub driver_waveform: Option<DriverWaveform>,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub default_operating_conditions: String,
    pub operating_conditions: Vec<OperatingConditions>,
    /// voltage_map entries in file order
    pub voltage_map: Vec<(String, f64)>,
    pub default_max_transition: Option<f64>,
}

/// Percent thresholds of the header
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub tree_type: Option<String>,
}

/// normalized_driver_waveform, giving for each slew (index_1) the times (values) at which the
/// input reaches each normalised voltage (index_2)
#[derive(Debug, Clone, PartialEq)]
pub struct DriverWaveform {
    pub name: Option<String>,
    pub slews: Vec<f64>,
    pub voltages: Vec<f64>,
    pub times: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    /// Keeps synthesis from picking the cell, set when an arc is left out
    pub dont_use: bool,
    /// Comment lines written inside the cell group
    pub notes: Vec<String>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
    /// Other simple attributes in file order (related_bias_pin, physical_connection)
    pub attributes: Vec<(String, String)>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Direction {
    Input,
    Output,
    Inout,
    Internal,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
    pub timing: Vec<TimingGroup>,
    /// index_2 of the first two-dimensional internal_power table of an
    /// output pin (the external loads of a tri-state output)
    pub power_index_2: Option<Vec<f64>>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum TimingType {
    Combinational,
    ThreeStateEnable,
    ThreeStateDisable,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TimingGroup {
    pub related_pin: String,
    pub timing_type: TimingType,
    pub timing_sense: TimingSense,
    pub when: Option<String>,
    /// cell_rise, cell_fall, rise_transition, fall_transition
    pub tables: BTreeMap<String, Table>,
}

/// A lookup table. A scalar table has empty indices and one value. values[i][j] belongs to
/// index_1[i] and index_2[j], and a one-dimensional table has one value a row.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub template: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// Scalar table of one value
    pub fn scalar(value: f64) -> Table {
        Table { template: "scalar".to_string(), index_1: Vec::new(), index_2: Vec::new(), values: vec![vec![value]] }
    }
}

impl TimingType {
    pub fn liberty_name(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::ThreeStateEnable => "three_state_enable",
            TimingType::ThreeStateDisable => "three_state_disable",
        }
    }

    pub fn from_liberty(name: &str) -> Option<Self> {
        match name {
            "combinational" => Some(TimingType::Combinational),
            "three_state_enable" => Some(TimingType::ThreeStateEnable),
            "three_state_disable" => Some(TimingType::ThreeStateDisable),
            _ => None,
        }
    }
}

impl TimingSense {
    pub fn liberty_name(self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
            TimingSense::NonUnate => "non_unate",
        }
    }

    pub fn from_liberty(name: &str) -> Option<Self> {
        match name {
            "positive_unate" => Some(TimingSense::PositiveUnate),
            "negative_unate" => Some(TimingSense::NegativeUnate),
            "non_unate" => Some(TimingSense::NonUnate),
            _ => None,
        }
    }
}

impl Direction {
    pub fn liberty_name(self) -> &'static str {
        match self {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Inout => "inout",
            Direction::Internal => "internal",
        }
    }
}

impl Cell {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }
}
