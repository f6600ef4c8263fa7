// Load convention

use anyhow::{ensure, Result};

/// Index of an output's written tables. Each external load gets the output's own Z capacitance
/// (zero for a combinational output) added, because OpenSTA looks tables up with the total net capacitance.
pub fn written_index(loads: &[f64], z: f64) -> Vec<f64> {
    loads.iter().map(|load| load + z).collect()
}

/// External load that a testbench places for a written index value
pub fn external_load(index: f64, z: f64) -> Result<f64> {
    let external = index - z;
    ensure!(external > 0.0, "index {index} is not above the Z capacitance {z}, so no load is left outside the cell");
    Ok(external)
}
