// Run condition

use serde::{Deserialize, Serialize};
use std::fmt;

/// Supply (V), temperature (C), input slew (ns) and load (pF) of one run.
/// Liberty's own units are applied only where a Liberty file is read or
/// written. The model files keep the names vdd and temp.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Condition {
    #[serde(rename = "vdd")]
    pub supply: f64,
    #[serde(rename = "temp")]
    pub temperature: f64,
    pub slew: f64,
    pub load: f64,
}

impl fmt::Display for Condition {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(
            formatter,
            "(supply {} V, temperature {} C, slew {} ns, load {} pF)",
            self.supply, self.temperature, self.slew, self.load
        )
    }
}
