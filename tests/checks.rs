// Own checks and the kit's netlist

use guts::check::{tables, unseen, z_capacitance};
use guts::config::Config;
use guts::kit;
use guts::plan::{Netlist, Shipped};
use guts::simulate::subcircuit;
use std::path::{Path, PathBuf};
use std::process::Command;

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("guts-checks-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A build folder that holds the committed Liberty sample as if written
fn written_build(name: &str) -> PathBuf {
    let build = folder(name);
    std::fs::create_dir_all(build.join("liberty")).unwrap();
    let sample = Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty/guts__tt_025C_1v80.lib");
    std::fs::copy(sample, build.join("liberty/guts__tt_025C_1v80.lib")).unwrap();
    build
}

#[test]
fn every_own_check_reads_the_kits_netlist() {
    println!("own checks: every testbench takes the cell from the kit's SPICE file");
    let config = Config::embedded().unwrap();
    let shipped = Shipped::read(&config).unwrap();
    let build = written_build("kit-netlist");

    // unseen points and Z capacitance use the kit's netlist
    let (benches, _) = unseen::testbenches(&config, &shipped, &build).unwrap();
    assert!(!benches.is_empty());
    assert!(benches.iter().all(|bench| bench.netlist() == Netlist::Kit), "check unseen");
    let (benches, _) = z_capacitance::testbenches(&config, &shipped, &build).unwrap();
    assert!(!benches.is_empty());
    assert!(benches.iter().all(|bench| bench.netlist() == Netlist::Kit), "check z-capacitance");

    // the table check includes the kit's file itself and holds no subcircuit of its own
    let (decks, _) = tables::benches(&config, &shipped.kit, &build).unwrap();
    assert!(!decks.is_empty());
    let include = format!(".include {}", shipped.kit.spice().display());
    for bench in &decks {
        assert!(bench.deck.lines().any(|line| line == include), "{}", bench.deck);
        assert!(!bench.deck.to_lowercase().contains(".subckt"), "{}", bench.deck);
    }

    // the kit's netlist never comes from the working copy
    let cell = "sky130_fd_sc_hd__ebufn_1";
    let own = subcircuit(&shipped.kit, &build, cell, Netlist::Kit).unwrap();
    assert_eq!(own, kit::subcircuit(&shipped.kit.spice(), cell).unwrap());
    assert!(!build.join("netlists").exists(), "the kit's netlist made a working copy");
    subcircuit(&shipped.kit, &build, cell, Netlist::Working).unwrap();
    assert!(build.join("netlists").join(format!("{cell}.spice")).is_file());
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn unseen_fails_for_a_cell_without_models() {
    println!("check unseen: a configured cell with no models fails and says where it looked");
    let dir = folder("no-models");
    let text = guts::config::DEFAULT
        .replace(
            "cells = [\"sky130_fd_sc_hd__ebufn_1\", \"sky130_fd_sc_hd__ebufn_8\", \"sky130_fd_sc_hd__mux2_4\"]",
            "cells = [\"sky130_fd_sc_hd__einvp_2\"]",
        )
        .replace("[settle.sky130_fd_sc_hd__mux2_4]", "[settle.sky130_fd_sc_hd__einvp_2]");
    assert!(text.contains("einvp_2\"]"), "the configuration was not changed");
    let config = dir.join("einvp_2.toml");
    std::fs::write(&config, text).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_guts"))
        .args(["check", "unseen", "--jobs", "1", "--config"])
        .arg(&config)
        .arg("--build")
        .arg(dir.join("build"))
        .output()
        .unwrap();
    let printed = String::from_utf8_lossy(&output.stderr);
    println!("{printed}");
    assert!(!output.status.success());
    assert!(printed.contains("no models of sky130_fd_sc_hd__einvp_2"), "{printed}");
    std::fs::remove_dir_all(&dir).unwrap();
}
