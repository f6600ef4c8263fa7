// kit access (stub until the liberty branch lands)

use std::path::PathBuf;

pub struct Kit {
    pub pdk_root: PathBuf,
    pub pdk: String,
}

pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
}

pub fn check_name(name: &str) -> anyhow::Result<()> {
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        anyhow::bail!("name {name:?} may hold only letters, digits and underscores");
    }
    Ok(())
}
