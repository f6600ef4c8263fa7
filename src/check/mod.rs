// Own checks

use crate::config::Config;
use anyhow::{bail, Result};
use std::path::Path;

pub fn tables(_config: Config, _jobs: usize, _build: &Path) -> Result<()> {
    bail!("guts check tables is not written yet")
}

pub fn unseen(_config: Config, _jobs: usize, _build: &Path) -> Result<()> {
    bail!("guts check unseen is not written yet")
}

pub fn z_capacitance(_config: Config, _jobs: usize, _build: &Path) -> Result<()> {
    bail!("guts check z-capacitance is not written yet")
}
