// PDK access

use anyhow::{anyhow, bail, Result};
use std::path::{Path, PathBuf};

const LIBRARY: &str = "sky130_fd_sc_hd";

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Kit {
    pub pdk_root: PathBuf,
    pub pdk: String,
}

impl Kit {
    /// Locates the kit from PDK_ROOT (default /opt/pdk) and PDK (default sky130A)
    pub fn from_env() -> Result<Kit> {
        let pdk_root = std::env::var_os("PDK_ROOT").map_or_else(|| PathBuf::from("/opt/pdk"), PathBuf::from);
        let pdk = std::env::var("PDK").unwrap_or_else(|_| "sky130A".to_string());
        Kit::new(pdk_root, &pdk)
    }

    pub fn new(pdk_root: impl Into<PathBuf>, pdk: &str) -> Result<Kit> {
        let kit = Kit { pdk_root: pdk_root.into(), pdk: pdk.to_string() };
        // check the PDK folder
        let folder = kit.pdk_root.join(&kit.pdk);
        if !folder.is_dir() {
            bail!("PDK {} not found: {} is not a folder (set PDK_ROOT and PDK)", kit.pdk, folder.display());
        }

        // check the library folder
        let library = kit.library_folder();
        if !library.is_dir() {
            bail!("PDK {} has no {LIBRARY} library: {} is not a folder", kit.pdk, library.display());
        }
        Ok(kit)
    }

    fn library_folder(&self) -> PathBuf {
        self.pdk_root.join(&self.pdk).join("libs.ref").join(LIBRARY)
    }

    /// Liberty file of a corner such as tt_025C_1v80
    pub fn liberty(&self, corner: &str) -> PathBuf {
        self.library_folder().join("lib").join(format!("{LIBRARY}__{corner}.lib"))
    }

    pub fn spice(&self) -> PathBuf {
        self.library_folder().join("spice").join(format!("{LIBRARY}.spice"))
    }

    pub fn lef(&self) -> PathBuf {
        self.library_folder().join("lef").join(format!("{LIBRARY}.lef"))
    }

    pub fn model_library(&self) -> PathBuf {
        self.pdk_root.join(&self.pdk).join("libs.tech").join("combined").join("sky130.lib.spice")
    }
}

/// Sections of a SPICE model library (`.lib NAME` ... `.endl NAME`), such as
/// the process corners tt, ff and ss
pub fn model_sections(library: &Path) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(library)
        .map_err(|error| anyhow!("cannot read model library {}: {error}", library.display()))?;
    let mut sections = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [keyword, name] = words.as_slice() {
            if keyword.eq_ignore_ascii_case(".lib") {
                sections.push(name.to_string());
            }
        }
    }
    if sections.is_empty() {
        bail!("model library {} has no .lib section", library.display());
    }
    Ok(sections)
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    /// The block from .subckt to .ends, continuation lines joined
    pub text: String,
}

/// Names that reach a deck or an ngspice command
pub fn check_name(name: &str) -> Result<()> {
    if name.is_empty() {
        bail!("an empty name is refused for a deck or an ngspice command");
    }
    if !name.bytes().all(|byte| byte.is_ascii_alphanumeric() || byte == b'_') {
        bail!("name \"{name}\" is refused: a deck or an ngspice command takes only letters, digits and '_'");
    }
    Ok(())
}

/// Reads the .subckt block of one cell from a SPICE file
pub fn subcircuit(spice: &Path, cell: &str) -> Result<Subcircuit> {
    check_name(cell)?;
    // read the SPICE file
    let text = std::fs::read_to_string(spice)
        .map_err(|error| anyhow!("cannot read SPICE file {}: {error}", spice.display()))?;

    // join the continuation lines
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some((_, previous))) => {
                previous.push(' ');
                previous.push_str(rest.trim_start());
            }
            _ => lines.push((index + 1, line.to_string())),
        }
    }

    // find the block
    let is_keyword = |line: &str, keyword: &str| {
        line.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(keyword))
    };
    let start = lines
        .iter()
        .position(|(_, line)| is_keyword(line, ".subckt") && line.split_whitespace().nth(1) == Some(cell))
        .ok_or_else(|| anyhow!("{}: no .subckt {cell}", spice.display()))?;

    // gather it up to .ends
    let mut block = vec![lines[start].1.as_str()];
    for (_, line) in &lines[start + 1..] {
        if is_keyword(line, ".subckt") {
            break;
        }
        block.push(line);
        if is_keyword(line, ".ends") {
            // take the ports, not parameters
            let ports = lines[start]
                .1
                .split_whitespace()
                .skip(2)
                .filter(|word| !word.contains('='))
                .map(str::to_string)
                .collect();
            let mut text = block.join("\n");
            text.push('\n');
            return Ok(Subcircuit { name: cell.to_string(), ports, text });
        }
    }
    bail!("{}: line {}: .subckt {cell} has no .ends", spice.display(), lines[start].0)
}

/// Cell area in um² from the SIZE of its LEF macro
pub fn lef_area(lef: &Path, cell: &str) -> Result<f64> {
    let text =
        std::fs::read_to_string(lef).map_err(|error| anyhow!("cannot read LEF file {}: {error}", lef.display()))?;
    // find the macro's SIZE
    let mut inside = false;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] if *name == cell => inside = true,
            ["MACRO", _] if inside => bail!("{}: MACRO {cell} is never closed", lef.display()),
            ["END", name] if inside && *name == cell => {
                bail!("{}: line {}: MACRO {cell} has no SIZE", lef.display(), index + 1)
            }
            ["SIZE", width, "BY", height, ";"] if inside => {
                let parse = |text: &str| text.parse::<f64>().ok().filter(|value| value.is_finite() && *value > 0.0);
                let (Some(width), Some(height)) = (parse(width), parse(height)) else {
                    bail!("{}: line {}: SIZE of {cell} is not two positive numbers", lef.display(), index + 1);
                };
                return Ok(width * height);
            }
            _ => {}
        }
    }

    // refuse missing or open macros
    if inside {
        bail!("{}: MACRO {cell} is never closed", lef.display());
    }
    bail!("{}: no MACRO {cell}", lef.display())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cases() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit")
    }

    fn kit() -> Kit {
        Kit::from_env().unwrap_or_else(|error| panic!("kit needed by this test: {error:#}"))
    }

    #[test]
    fn kit_paths_exist() {
        let kit = kit();
        for path in [kit.liberty("tt_025C_1v80"), kit.spice(), kit.lef(), kit.model_library()] {
            println!("kit file {}", path.display());
            assert!(path.is_file(), "{} is missing", path.display());
        }
    }

    #[test]
    fn unknown_pdk_fails() {
        println!("unknown pdk fails");
        let error = Kit::new(kit().pdk_root, "nokit").unwrap_err().to_string();
        assert!(error.contains("PDK nokit not found"), "{error}");
    }

    #[test]
    fn pdk_without_library_fails() {
        println!("pdk without library fails");
        let root = std::env::temp_dir().join(format!("guts-kit-{}", std::process::id()));
        std::fs::create_dir_all(root.join("bare")).unwrap();
        let result = Kit::new(&root, "bare");
        std::fs::remove_dir_all(&root).unwrap();
        let error = result.unwrap_err().to_string();
        assert!(error.contains("has no sky130_fd_sc_hd library"), "{error}");
    }

    #[test]
    fn names_for_decks() {
        // accept a kit name
        check_name("sky130_fd_sc_hd__ebufn_1").unwrap();

        // refuse the others
        for name in ["x; shell rm", "", "a.b"] {
            let error = check_name(name).unwrap_err().to_string();
            println!("{name:?}: {error}");
            if name.is_empty() {
                assert!(error.contains("empty name"), "{error}");
            } else {
                assert!(error.contains(&format!("\"{name}\"")), "{error}");
            }
        }
    }

    #[test]
    fn kit_subcircuit_of_ebufn_1() {
        println!("kit subcircuit of ebufn 1");
        let cell = subcircuit(&kit().spice(), "sky130_fd_sc_hd__ebufn_1").unwrap();
        assert_eq!(cell.ports, ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]);
        assert!(cell.text.starts_with(".subckt sky130_fd_sc_hd__ebufn_1 A TE_B VGND VNB VPB VPWR Z\n"));
        assert!(cell.text.ends_with(".ends\n"));
        assert_eq!(cell.text.lines().filter(|line| line.starts_with('X')).count(), 8);
    }

    #[test]
    fn kit_subcircuit_of_mux2_4() {
        println!("kit subcircuit of mux2 4");
        let cell = subcircuit(&kit().spice(), "sky130_fd_sc_hd__mux2_4").unwrap();
        assert_eq!(cell.ports, ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"]);
    }

    #[test]
    fn continuation_lines_are_joined() {
        println!("continuation lines are joined");
        let cell = subcircuit(&cases().join("cells.spice"), "long_ports").unwrap();
        assert_eq!(cell.ports, ["A", "B", "VGND", "VPWR", "Y"]);
        assert_eq!(
            cell.text,
            ".subckt long_ports A B VGND VPWR Y\n* pull-down\nM0 Y A VGND VGND nmos w=1u l=0.15u\nM1 Y B VPWR VPWR pmos w=2u l=0.15u\n.ends long_ports\n"
        );
    }

    #[test]
    fn subcircuit_faults() {
        println!("subcircuit faults");
        let spice = cases().join("cells.spice");

        // refuse a missing cell
        let error = subcircuit(&spice, "absent").unwrap_err().to_string();
        assert!(error.contains("no .subckt absent"), "{error}");

        // refuse an open block
        let error = subcircuit(&spice, "open_block").unwrap_err().to_string();
        assert!(error.contains("open_block has no .ends"), "{error}");

        // refuse an open last block
        let error = subcircuit(&spice, "last_open").unwrap_err().to_string();
        assert!(error.contains("last_open has no .ends"), "{error}");

        // refuse a missing file
        let error = subcircuit(&cases().join("missing.spice"), "long_ports").unwrap_err().to_string();
        assert!(error.contains("cannot read SPICE file"), "{error}");

        // refuse a bad cell name
        let error = subcircuit(&spice, "a.b").unwrap_err().to_string();
        assert!(error.contains("refused"), "{error}");
    }

    #[test]
    fn kit_lef_areas() {
        // The expected areas are the area attributes in the shipped tt_025C_1v80 Liberty. They match
        // SIZE 3.680 BY 2.720 and 5.520 BY 2.720 in the kit LEF.
        let lef = kit().lef();
        let ebufn = lef_area(&lef, "sky130_fd_sc_hd__ebufn_1").unwrap();
        assert!((ebufn - 10.0096).abs() < 1e-9, "{ebufn}");
        let mux = lef_area(&lef, "sky130_fd_sc_hd__mux2_4").unwrap();
        assert!((mux - 15.0144).abs() < 1e-9, "{mux}");
        println!("LEF areas {ebufn} and {mux} um2");
    }

    #[test]
    fn model_library_sections() {
        println!("model library sections of the kit, and a file without any");
        let sections = model_sections(&kit().model_library()).unwrap();
        for name in ["tt", "ff", "ss", "sf", "fs"] {
            assert!(sections.iter().any(|section| section == name), "{name} in {sections:?}");
        }
        assert!(model_sections(&cases().join("cells.lef")).is_err());
        assert!(model_sections(&cases().join("missing.spice")).is_err());
    }

    #[test]
    fn lef_faults() {
        println!("lef faults");
        let lef = cases().join("cells.lef");
        // read a good macro
        assert!((lef_area(&lef, "small_cell").unwrap() - 0.46 * 2.72).abs() < 1e-12);

        // refuse a macro without SIZE
        let error = lef_area(&lef, "no_size").unwrap_err().to_string();
        assert!(error.contains("no_size has no SIZE"), "{error}");

        // refuse a bad SIZE
        let error = lef_area(&lef, "bad_size").unwrap_err().to_string();
        assert!(error.contains("not two positive numbers"), "{error}");

        // refuse a missing macro
        let error = lef_area(&lef, "absent").unwrap_err().to_string();
        assert!(error.contains("no MACRO absent"), "{error}");

        // refuse an open macro
        let error = lef_area(&lef, "open_macro").unwrap_err().to_string();
        assert!(error.contains("never closed"), "{error}");
    }
}
