// Own checks and the kit's netlist

use guts::check::{compare, tables, unseen, z_capacitance};
use guts::config::Config;
use guts::kit::{self, Kit};
use guts::liberty::{read, write, TimingType};
use guts::plan::{Netlist, Shipped};
use guts::simulate::subcircuit;
use guts::target::Edge;
use sha2::{Digest, Sha256};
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

/// A configuration file in a folder: the embedded default with only the given cells
fn config_with(folder: &Path, cells: &[&str]) -> PathBuf {
    let path = folder.join("cells.toml");
    std::fs::write(&path, toml::to_string(&config_table(cells)).unwrap()).unwrap();
    path
}

/// The embedded default as a table, with only the given cells and the dense regions of those cells
fn config_table(cells: &[&str]) -> toml::Table {
    let mut table: toml::Table = guts::config::DEFAULT.parse().unwrap();
    let listed = |value: &toml::Value| cells.contains(&value.as_str().unwrap());
    table.insert("cells".into(), toml::Value::Array(cells.iter().map(|cell| toml::Value::from(*cell)).collect()));

    // keep the settling estimates of the listed cells and the disable study
    let disable = table["disable"].as_table().unwrap();
    let studied: Vec<String> = ["study_cells", "report_cells"]
        .iter()
        .flat_map(|key| disable[*key].as_array().unwrap().iter().map(|cell| cell.as_str().unwrap().to_string()))
        .collect();
    let settle = table.get_mut("settle").unwrap().as_table_mut().unwrap();
    settle.retain(|cell, _| cells.contains(&cell) || studied.iter().any(|name| name == cell));

    // keep the regions of the listed cells
    let sample = table.get_mut("sample").unwrap().as_table_mut().unwrap();
    let regions = sample.get_mut("dense").unwrap().as_array_mut().unwrap();
    regions.retain(|region| region.get("cells").map_or(true, |named| named.as_array().unwrap().iter().any(listed)));
    for region in regions.iter_mut() {
        if let Some(named) = region.get_mut("cells") {
            named.as_array_mut().unwrap().retain(listed);
        }
    }
    table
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
    let (decks, _) = tables::benches(&config, &shipped, &build).unwrap();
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
fn every_liberty_check_refuses_a_library_written_at_other_conditions() {
    println!("checks: guts__tt_025C_1v80.lib written at 1.60 V and 100 C is refused by every check that reads it");
    let typical = "    nom_voltage : 1.8000000000;\n    nom_temperature : 25.0000000000;\n    \
                   operating_conditions (\"tt_025C_1v80\") {\n        process : 1.0000000000;\n        \
                   voltage : 1.8000000000;\n        temperature : 25.0000000000;\n";
    let hot = typical.replace("1.8000000000", "1.6000000000").replace("25.0000000000", "100.0000000000");
    let build = written_build("hot-library");
    let path = build.join("liberty/guts__tt_025C_1v80.lib");
    let text = std::fs::read_to_string(&path).unwrap();
    assert_eq!(text.matches(typical).count(), 1, "the sample's header has moved");
    std::fs::write(&path, text.replace(typical, &hot)).unwrap();

    // run each check on it
    for check in
        [&["check", "kit-disable"][..], &["check", "z-capacitance", "--jobs", "1"], &["check", "tables", "--jobs", "1"]]
    {
        let (passed, printed) = guts(check, &build);
        println!("  {}: {}", check[1], printed.lines().last().unwrap_or(""));
        assert!(!passed, "{}: {printed}", check[1]);
        assert!(
            printed.contains("written for other conditions than corner tt_025C_1v80 (process tt, 1.8 V, 25 C)")
                && printed.contains("nom_voltage 1.6 against 1.8"),
            "{}: {printed}",
            check[1]
        );
        assert!(!build.join("runs").exists() && !build.join("cache").exists(), "{} simulated", check[1]);
    }
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn unseen_fails_for_a_cell_without_models() {
    println!("check unseen: a configured cell with no models fails and says where it looked");
    let dir = folder("no-models");
    let mut table = config_table(&["sky130_fd_sc_hd__ebufn_2"]);
    let settle = table["settle"].as_table_mut().unwrap();
    let estimate = settle["sky130_fd_sc_hd__ebufn_1"].clone();
    settle.insert("sky130_fd_sc_hd__ebufn_2".into(), estimate);
    let text = toml::to_string(&table).unwrap();
    let config = dir.join("ebufn_2.toml");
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
    assert!(printed.contains("no models of sky130_fd_sc_hd__ebufn_2"), "{printed}");
    std::fs::remove_dir_all(&dir).unwrap();
}

/// The hand-written tri-state case: ebufn_1 with combinational, enable and disable groups
fn case() -> String {
    std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/tristate.lib")).unwrap()
}

/// A build folder that holds the given text as the written typical library
fn case_build(name: &str, text: &str) -> PathBuf {
    let build = folder(name);
    std::fs::create_dir_all(build.join("liberty")).unwrap();
    std::fs::write(build.join("liberty/guts__tt_025C_1v80.lib"), text).unwrap();
    build
}

/// Run guts and return its success and its messages
fn guts(args: &[&str], build: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_guts")).args(args).arg("--build").arg(build).output().unwrap();
    let printed = String::from_utf8_lossy(&output.stderr).to_string();
    (output.status.success(), printed)
}

/// The case with one text replaced, which must occur exactly once
fn replaced(from: &str, to: &str) -> String {
    let text = case();
    assert_eq!(text.matches(from).count(), 1, "{from:?} must occur once in the case");
    text.replace(from, to)
}

/// The text without the timing group of the given type
fn without(text: &str, timing_type: &str) -> String {
    let marker = text.find(&format!("timing_type : \"{timing_type}\"")).unwrap();
    let start = text[..marker].rfind("            timing () {").unwrap();
    let end = marker + text[marker..].find("\n            }\n").unwrap() + "\n            }\n".len();
    let cut = format!("{}{}", &text[..start], &text[end..]);
    assert!(!cut.contains(&format!("\"{timing_type}\"")));
    cut
}

#[test]
fn tristate_check_decks_read_the_kits_netlist() {
    println!("check tables: the combinational, enable and disable decks include the kit's SPICE file");
    let config = Config::embedded().unwrap();
    let shipped = Shipped::read(&config).unwrap();
    let kit = &shipped.kit;
    let build = case_build("tristate-decks", &case());
    let (benches, _) = tables::benches(&config, &shipped, &build).unwrap();

    // one deck a group, each with its own title
    let titles: Vec<&str> = benches.iter().map(|bench| bench.deck.lines().next().unwrap()).collect();
    println!("  {titles:?}");
    assert_eq!(
        titles,
        [
            "* guts table check testbench: sky130_fd_sc_hd__ebufn_1 A to z",
            "* guts enable check testbench: sky130_fd_sc_hd__ebufn_1 TE_B to z",
            "* guts disable check testbench: sky130_fd_sc_hd__ebufn_1 TE_B to z",
        ]
    );

    // include the kit's file and hold no subcircuit
    let include = format!(".include {}", kit.spice().display());
    for bench in &benches {
        assert!(bench.deck.lines().any(|line| line == include), "{}", bench.deck);
        assert!(!bench.deck.to_lowercase().contains(".subckt"), "{}", bench.deck);
        assert!(!bench.deck.contains("netlists"), "{}", bench.deck);
    }

    // scale the held current by the configured share of each edge's current, by one for a charge
    let criteria = config.disable.criteria();
    for (name, high) in [("rise", false), ("fall", true)] {
        let gain = match criteria.of(high)[0] {
            guts::criterion::Criterion::Current(share) => 1.0 / share,
            guts::criterion::Criterion::Charge { .. } | guts::criterion::Criterion::StartCharge { .. } => 1.0,
        };
        let line = format!("hscaled_{name} scaled_{name} 0 vheld {gain:e}");
        assert!(benches[2].deck.lines().any(|text| text == line), "{}", benches[2].deck);
    }

    // run each point on both edges, and a disable point without a load
    assert_eq!(benches[1].runs.len(), 2 * 16);
    assert_eq!(benches[2].runs.len(), 2 * 8);
    assert!(benches[2]
        .runs
        .iter()
        .flatten()
        .all(|attempt| !attempt.commands.iter().any(|line| line.contains("cload"))));
    assert!(!build.join("netlists").exists(), "the check made a working copy");
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn disable_transitions_that_are_not_scalar_zero_fail_the_table_check() {
    println!("check tables: a disable transition that is not scalar zero fails, and its cell tables are still run");
    let config = Config::embedded().unwrap();
    let shipped = Shipped::read(&config).unwrap();
    let scalar = "rise_transition (\"scalar\") {\n                    values (\"0.0000000000\");";
    let grid = "rise_transition (\"guts_3x3\") {\n                    index_1 (\"0.0100000000, 0.1200000000, 1.5000000000\");\n                    \
                index_2 (\"0.0020000000, 0.0100000000, 0.0800000000\");\n                    \
                values (\"0, 0, 0\", \"0, 0, 0\", \"0, 0, 0\");";
    let non_zero = replaced(scalar, &scalar.replace("0.0000000000", "0.0010000000"));
    for (what, text, message) in [
        ("non-zero", non_zero.clone(), "rise_transition is 0.001, not zero"),
        ("non-scalar", replaced(scalar, grid), "rise_transition is not scalar"),
        (
            "missing",
            replaced(scalar, "rise_transition_gone (\"scalar\") {\n values (\"0\");"),
            "has no rise_transition",
        ),
    ] {
        let build = case_build(&format!("transition-{what}"), &text);
        let (benches, groups) = tables::benches(&config, &shipped, &build).unwrap();
        println!("  {what}: {:?}", groups[2].problems());
        assert!(groups[..2].iter().all(|group| group.problems().is_empty()));
        assert_eq!(groups[2].problems().len(), 1);
        assert!(groups[2].problems()[0].contains(message), "{:?}", groups[2].problems());
        assert_eq!(benches[2].runs.len(), 2 * 8);
        std::fs::remove_dir_all(&build).unwrap();
    }

    // fail the command on the disable group alone
    let alone = without(&without(&non_zero, "combinational"), "three_state_enable");
    let build = case_build("transition-command", &alone);
    let (passed, printed) = guts(&["check", "tables", "--jobs", "2"], &build);
    println!("{printed}");
    assert!(!passed, "{printed}");
    assert!(
        printed.contains("FAIL sky130_fd_sc_hd__ebufn_1 TE_B three_state_disable rise_transition is 0.001, not zero")
    );
    assert!(printed.contains("16 values compared"), "{printed}");
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn swapped_or_missing_tables_are_failures_and_the_rest_still_runs() {
    println!("check tables: enable and disable types swapped, and a missing enable table");
    let config = Config::embedded().unwrap();
    let shipped = Shipped::read(&config).unwrap();

    // swap the two timing types
    let swapped = case()
        .replace("\"three_state_enable\"", "\"swap\"")
        .replace("\"three_state_disable\"", "\"three_state_enable\"")
        .replace("\"swap\"", "\"three_state_disable\"");
    let build = case_build("swapped", &swapped);
    let (benches, groups) = tables::benches(&config, &shipped, &build).unwrap();
    for (group, bench) in groups.iter().zip(&benches).skip(1) {
        println!("  {}: {} runs, {:?}", bench.name, bench.runs.len(), group.problems());
        assert!(group.problems().iter().any(|problem| problem.contains("but the three_state function")));
        assert!(group.problems().iter().any(|problem| problem.contains("rise_transition")));
        assert!(group.problems().iter().any(|problem| problem.contains("fall_transition")));
        assert_eq!(bench.runs.len(), 2 * 8, "the cell tables must still be run");
    }
    std::fs::remove_dir_all(&build).unwrap();

    // drop one enable table
    let table = "                cell_fall (\"guts_3x3\") {\n                    index_1 (\"0.0100000000, 0.1200000000, 1.5000000000\");\n                    \
                 index_2 (\"0.0020000000, 0.0100000000, 0.0800000000\");\n                    \
                 values (\"0.0410000000, ";
    let text = replaced(table, &table.replace("cell_fall", "cell_fall_gone"));
    let build = case_build("missing-enable-table", &text);
    let (benches, groups) = tables::benches(&config, &shipped, &build).unwrap();
    println!("  {}: {} runs, {:?}", benches[1].name, benches[1].runs.len(), groups[1].problems());
    // A fall transition without its delay table is a failure, and the rise edge still runs.
    assert_eq!(
        groups[1].problems(),
        ["sky130_fd_sc_hd__ebufn_1 TE_B three_state_enable has fall_transition without cell_fall"]
    );
    assert_eq!(benches[1].runs.len(), 8);
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn table_check_measures_enable_and_disable_tables() {
    println!("check tables on the hand-written case: every run measured, every table compared");
    let build = case_build("tristate-runs", &case());
    let (passed, printed) = guts(&["check", "tables", "--jobs", "2"], &build);
    println!("{printed}");

    // the made-up tables miss, but no run fails
    assert!(!passed, "the made-up tables passed");
    assert!(printed.contains(compare::MISS_TEXT), "{printed}");
    assert!(!printed.contains("other failure"), "{printed}");
    let report = std::fs::read_to_string(build.join("report/check_tables.md")).unwrap();
    assert!(!report.contains("Failure"), "{report}");

    // compare every enable table and both disable delay tables
    let enable = "TE_B_Z_three_state_enable_negative_unate";
    let disable = "TE_B_Z_three_state_disable_positive_unate";
    for table in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
        let rows = report.lines().filter(|line| line.contains(&format!("{enable} {table} at"))).count();
        assert_eq!(rows, 16, "enable {table}");
    }
    for table in ["cell_rise", "cell_fall"] {
        let rows = report.lines().filter(|line| line.contains(&format!("{disable} {table} at"))).count();
        assert_eq!(rows, 8, "disable {table}");
    }
    assert!(!report.contains(&format!("{disable} rise_transition at")));
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn kit_disable_fails_on_a_missing_file_table_cell_or_value() {
    println!("check kit-disable: a missing file, disable table or shipped cell, and a garbled value fail");
    let empty = folder("kit-disable-empty");
    for (what, build, message) in [
        ("missing file", empty.clone(), "guts__tt_025C_1v80.lib"),
        (
            "missing table",
            case_build("kit-disable-table", &without(&case(), "three_state_disable")),
            "has no three_state_disable cell_rise, and no summary lists it as left out",
        ),
        (
            "garbled value",
            case_build(
                "kit-disable-garbled",
                &replaced("\"0.0520000000, 0.0530000000", "\"0.05x0000000, 0.0530000000"),
            ),
            "0.05x",
        ),
        (
            "cell not shipped",
            case_build("kit-disable-cell", &replaced("sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__ebufn_0")),
            "sky130_fd_sc_hd__ebufn_0",
        ),
    ] {
        let config = config_with(&build, &["sky130_fd_sc_hd__ebufn_1"]);
        let (passed, printed) = guts(&["check", "kit-disable", "--config", config.to_str().unwrap()], &build);
        println!("  {what}: {}", printed.lines().last().unwrap_or(""));
        assert!(!passed, "{printed}");
        assert!(printed.contains(message), "{printed}");
        std::fs::remove_dir_all(&build).unwrap();
    }
}

#[test]
fn kit_disable_median_just_past_the_bound_fails() {
    println!("check kit-disable: written tables 24.99 % and 25.01 % off the shipped ones, at every shipped point");
    let kit = Kit::from_env().unwrap();
    let cell = "sky130_fd_sc_hd__ebufn_1";
    let (_, shipped) = read::read_file(&kit.liberty("tt_025C_1v80"), &[cell]).unwrap();
    let shipped_disable = shipped[0]
        .pin("Z")
        .unwrap()
        .timing
        .iter()
        .find(|group| group.timing_type == TimingType::ThreeStateDisable)
        .unwrap();
    let (header, cells) = read::read_library_str(&case()).unwrap();
    let corner = write::Corner {
        name: "tt_025C_1v80".into(),
        process_name: "tt".into(),
        process: 1.0,
        voltage: 1.8,
        temperature: 25.0,
    };

    // scale the shipped tables inside the test's own folder, on the shipped grid
    for (factor, passes, median) in
        [(1.2499, true, "median 24.99 % over 98 points"), (1.2501, false, "median 25.01 % over 98 points")]
    {
        let mut written = cells.clone();
        let pin = written[0].pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        let group = pin.timing.iter_mut().find(|group| group.timing_type == TimingType::ThreeStateDisable).unwrap();
        for name in ["cell_rise", "cell_fall"] {
            let mut table = shipped_disable.tables[name].clone();
            table.values.iter_mut().flatten().for_each(|value| *value *= factor);
            group.tables.insert(name.to_string(), table);
        }
        let text = write::write_library(&header, &corner, &written, "Test library of the kit-disable check").unwrap();
        let build = case_build(&format!("kit-disable-{factor}"), &text);
        let config = config_with(&build, &["sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__mux2_4"]);
        let (passed, printed) = guts(&["check", "kit-disable", "--config", config.to_str().unwrap()], &build);
        println!("{printed}");
        assert_eq!(passed, passes, "{printed}");
        assert!(printed.contains(median), "{printed}");
        assert!(printed.contains("0 read at the nearest written load"), "{printed}");
        assert!(build.join("report/check_kit_disable.md").is_file());
        std::fs::remove_dir_all(&build).unwrap();
    }
}

/// The committed Liberty sample with only the given cells, written as a library again
fn sample_with(cells: &[&str]) -> String {
    let sample = Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty/guts__tt_025C_1v80.lib");
    let (header, all) = read::read_library(&sample).unwrap();
    let kept: Vec<_> = all.into_iter().filter(|cell| cells.contains(&cell.name.as_str())).collect();
    assert_eq!(kept.len(), cells.len(), "the sample lacks a cell");
    let corner = write::Corner {
        name: "tt_025C_1v80".into(),
        process_name: "tt".into(),
        process: 1.0,
        voltage: 1.8,
        temperature: 25.0,
    };
    write::write_library(&header, &corner, &kept, "Test library of the kit-disable check").unwrap()
}

#[test]
fn kit_disable_judges_every_configured_driver() {
    println!("check kit-disable: a configured driver missing from the written Liberty, or without three_state, fails");

    // delete ebufn_8 and einvn_4 from the sample
    let text = sample_with(&[
        "sky130_fd_sc_hd__ebufn_1",
        "sky130_fd_sc_hd__einvp_2",
        "sky130_fd_sc_hd__mux2_4",
        "sky130_fd_sc_hd__a2bb2o_1",
    ]);
    let build = case_build("kit-disable-deleted", &text);
    let (passed, printed) = guts(&["check", "kit-disable"], &build);
    println!("{printed}");
    assert!(!passed, "{printed}");
    for cell in ["sky130_fd_sc_hd__ebufn_8", "sky130_fd_sc_hd__einvn_4"] {
        assert!(
            printed.contains(&format!("FAIL the configured driver {cell} is not in the written Liberty")),
            "{printed}"
        );
    }
    assert!(printed.contains("FAIL, the drivers named above cannot be judged"), "{printed}");
    std::fs::remove_dir_all(&build).unwrap();

    // take the three_state off the one configured driver
    let text = replaced("three_state : \"(TE_B)\";", "");
    let build = case_build("kit-disable-no-three-state", &text);
    let config = config_with(&build, &["sky130_fd_sc_hd__ebufn_1"]);
    let (passed, printed) = guts(&["check", "kit-disable", "--config", config.to_str().unwrap()], &build);
    println!("{printed}");
    assert!(!passed, "{printed}");
    assert!(printed.contains("the written sky130_fd_sc_hd__ebufn_1 pin Z has no three_state"), "{printed}");
    std::fs::remove_dir_all(&build).unwrap();

    // judge the whole sample
    let build = written_build("kit-disable-sample");
    let (passed, printed) = guts(&["check", "kit-disable"], &build);
    println!("{}", printed.lines().last().unwrap_or(""));
    assert!(passed, "{printed}");
    assert!(printed.contains("4 of 4 configured drivers"), "{printed}");
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn kit_disable_is_not_applicable_only_without_a_configured_driver() {
    println!("check kit-disable: N/A where the configuration names no driver; a written driver it leaves out fails");
    let plain = ["sky130_fd_sc_hd__mux2_4", "sky130_fd_sc_hd__a2bb2o_1"];
    let build = case_build("kit-disable-no-driver", &sample_with(&plain));
    let config = config_with(&build, &plain);
    let (passed, printed) = guts(&["check", "kit-disable", "--config", config.to_str().unwrap()], &build);
    println!("{printed}");
    assert!(passed, "{printed}");
    assert!(printed.contains("N/A, the configuration names no tri-state driver"), "{printed}");

    // fail on a written driver that the configuration leaves out, and on no written library
    let build_driver = case_build("kit-disable-stray-driver", &case());
    let (passed, printed) = guts(&["check", "kit-disable", "--config", config.to_str().unwrap()], &build_driver);
    println!("{printed}");
    assert!(!passed, "{printed}");
    assert!(printed.contains("sky130_fd_sc_hd__ebufn_1 is a tri-state driver that the configuration does not name"));
    let empty = folder("kit-disable-no-library");
    let (passed, printed) = guts(&["check", "kit-disable", "--config", config.to_str().unwrap()], &empty);
    assert!(!passed && printed.contains("guts__tt_025C_1v80.lib"), "{printed}");
    for folder in [build, build_driver, empty] {
        std::fs::remove_dir_all(&folder).unwrap();
    }
}

#[test]
fn tables_fails_without_the_written_liberty() {
    println!("check tables: a missing written Liberty fails and names the file");
    let empty = folder("tables-no-library");
    let (passed, printed) = guts(&["check", "tables", "--jobs", "1"], &empty);
    println!("{printed}");
    assert!(!passed, "{printed}");
    assert!(printed.contains("guts__tt_025C_1v80.lib"), "{printed}");
    assert!(!printed.contains("PASS"), "{printed}");
    std::fs::remove_dir_all(&empty).unwrap();
}

/// A build folder holding a copy of a cell's committed models
fn models_build(name: &str, cell: &str) -> PathBuf {
    let build = folder(name);
    let from = Path::new(env!("CARGO_MANIFEST_DIR")).join("models").join(cell);
    let to = build.join("models").join(cell);
    std::fs::create_dir_all(&to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        std::fs::copy(entry.path(), to.join(entry.file_name())).unwrap();
    }
    build
}

/// Record the SHA-256 of a changed model file in its summary, as a run that stored it would
fn reseal(build: &Path, cell: &str, file: &str) {
    let folder = build.join("models").join(cell);
    let path = folder.join("cell.json");
    let mut summary: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
    let bytes = std::fs::read(folder.join(file)).unwrap();
    summary["sha256"][file] =
        Sha256::digest(&bytes).iter().map(|byte| format!("{byte:02x}")).collect::<String>().into();
    std::fs::write(&path, serde_json::to_string_pretty(&summary).unwrap()).unwrap();
}

#[test]
fn unseen_fails_on_a_garbled_model() {
    println!("check unseen: a model file or summary that does not parse fails the check before any run");
    let cell = "sky130_fd_sc_hd__mux2_4";
    for (index, file) in ["A0_X_combinational_positive_unate_rise_delay.json", "cell.json"].iter().enumerate() {
        for (what, cut) in [("cut short", true), ("with a stray brace", false)] {
            let build = models_build(&format!("unseen-garbled-{index}-{cut}"), cell);
            let path = build.join("models").join(cell).join(file);
            let text = std::fs::read_to_string(&path).unwrap();
            let garbled = if cut { text[..text.len() / 2].to_string() } else { format!("{text}}}") };
            std::fs::write(&path, garbled).unwrap();
            if *file != "cell.json" {
                reseal(&build, cell, file);
            }
            let config = config_with(&build, &[cell]);
            let (passed, printed) =
                guts(&["check", "unseen", "--jobs", "1", "--config", config.to_str().unwrap()], &build);
            println!("  {file} {what}: {}", printed.lines().last().unwrap_or(""));
            assert!(!passed, "{printed}");
            assert!(printed.contains(*file), "{printed}");
            assert!(!printed.contains("values compared"), "{printed}");
            std::fs::remove_dir_all(&build).unwrap();
        }
    }
}

#[test]
fn unseen_checks_the_served_edges_only() {
    println!("check unseen: each arc's edges that guts delay serves, just either side of the serve bound");
    let cell = "sky130_fd_sc_hd__mux2_4";
    let build = models_build("unseen-edges", cell);
    let path = build.join("models").join(cell).join("cell.json");
    let mut summary: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();

    // set use ratios by arc and target
    let mut set = |arc: &str, target: &str, ratio: serde_json::Value| {
        let arcs = summary["arcs"].as_array_mut().unwrap();
        let found = arcs.iter_mut().find(|known| known["arc"] == arc).unwrap();
        let targets = found["targets"].as_array_mut().unwrap();
        let name = format!("{arc}_{target}");
        let report = targets.iter_mut().find(|known| known["target"] == name.as_str()).unwrap();
        report["use_ratio"] = ratio;
    };
    let a0 = "A0_X_combinational_positive_unate";
    let a1 = "A1_X_combinational_positive_unate";
    let s_positive = "S_X_combinational_positive_unate";
    let s_negative = "S_X_combinational_negative_unate";
    set(a0, "rise_slew", 1.0001.into());
    set(a0, "rise_delay", 0.5.into());
    set(a1, "rise_delay", 1.0001.into());
    set(a1, "rise_slew", 0.5.into());
    set(a1, "fall_delay", 0.9999.into());
    set(a1, "fall_slew", 1.0.into());
    set(s_positive, "rise_delay", 1.0001.into());
    set(s_positive, "fall_slew", 1.0001.into());
    set(s_negative, "fall_slew", serde_json::Value::Null);
    std::fs::write(&path, serde_json::to_string_pretty(&summary).unwrap()).unwrap();

    // plan the check of the one cell
    let mut config = Config::embedded().unwrap();
    config.cells = vec![cell.to_string()];
    let shipped = Shipped::read(&config).unwrap();
    let (benches, checked) = unseen::testbenches(&config, &shipped, &build).unwrap();
    let edges: Vec<(String, Vec<Edge>)> =
        checked.iter().map(|(_, arc, _, _, edges)| (arc.key.name(), edges.clone())).collect();
    println!("  {edges:?}");
    assert_eq!(
        edges,
        [
            (a0.to_string(), vec![Edge::Fall]),
            (a1.to_string(), vec![Edge::Fall]),
            (s_negative.to_string(), vec![Edge::Rise])
        ]
    );
    assert_eq!(benches.len(), 3);
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn every_fault_of_an_own_check_must_fail_on_a_value() {
    println!("signoff/guts.toml: each fault that runs an own check looks for the text of a value's miss line");
    let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/guts.toml")).unwrap();
    let table: toml::Table = text.parse().unwrap();
    let faults = table["fault"].as_array().unwrap();
    let (mut own, mut measured) = (0, 0);
    for fault in faults {
        let Some(command) = fault.get("command") else { continue };
        let command = command.as_str().unwrap();
        println!("  {}: {}", fault["name"], command);
        assert!(command.contains("guts check"), "{fault}");

        // A run in the command must be refused by a measurement, never by any other error.
        if command.contains("guts run") {
            assert_eq!(fault["says"].as_str(), Some(guts::measure::WRONG_WAY_TEXT), "{fault}");
            measured += 1;
        } else {
            assert_eq!(fault["says"].as_str(), Some(compare::MISS_TEXT), "{fault}");
            own += 1;
        }
    }
    assert_eq!((own, measured), (4, 1));
}

const DRIVERS: [&str; 4] =
    ["sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__ebufn_8", "sky130_fd_sc_hd__einvp_2", "sky130_fd_sc_hd__einvn_4"];

/// A build folder whose lock this test process holds, so that a command which reaches the
/// simulator fails there at once
fn held_build(dir: &Path) -> PathBuf {
    let build = dir.join("build");
    std::fs::create_dir_all(&build).unwrap();
    std::fs::write(build.join("guts.lock"), format!("{}\nguts test holding the lock\n", std::process::id())).unwrap();
    build
}

/// Refuse a command that left anything but the held lock in the build folder
fn assert_no_run(build: &Path, said: &str) {
    assert!(!said.contains("is in use by guts process"), "the command reached the simulator: {said}");
    let left: Vec<String> =
        std::fs::read_dir(build).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into()).collect();
    assert_eq!(left, ["guts.lock"], "the command left {left:?} in {}", build.display());
}

#[test]
fn disable_criterion_refuses_before_any_run() {
    println!(
        "check disable-criterion: a study of one candidate and a study driver without models, refused before any run"
    );
    let dir = folder("criterion-before");

    // a study of one candidate, which only a configuration built in code can hold
    let build = held_build(&dir);
    let mut config = Config::embedded().unwrap();
    config.cells = DRIVERS.iter().map(|cell| cell.to_string()).collect();
    config.disable.current_shares = vec![0.04];
    config.disable.charge_shares.clear();
    config.disable.start_charge_shares.clear();
    config.disable.one_to_z = guts::config::Named::Current(0.04);
    let said = format!("{:#}", guts::check::disable_criterion::run(config, 1, &build).unwrap_err());
    println!("  one candidate: {said}");
    assert!(said.contains("the disable candidates are 1, and the study needs two or more"), "{said}");
    assert_no_run(&build, &said);
    std::fs::remove_dir_all(&build).unwrap();

    // a study driver without models
    let build = held_build(&dir);
    let mut table = config_table(&DRIVERS);
    let disable = table["disable"].as_table_mut().unwrap();
    let study = disable["study_cells"].as_array_mut().unwrap();
    study.push("sky130_fd_sc_hd__ebufn_2".into());
    let settle = table["settle"].as_table_mut().unwrap();
    let estimate = settle["sky130_fd_sc_hd__ebufn_1"].clone();
    settle.insert("sky130_fd_sc_hd__ebufn_2".into(), estimate);
    let path = dir.join("unmodelled.toml");
    std::fs::write(&path, toml::to_string(&table).unwrap()).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_guts"))
        .args(["check", "disable-criterion", "--jobs", "1", "--config"])
        .arg(&path)
        .arg("--build")
        .arg(&build)
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&output.stderr).to_string();
    println!("  no models: {}", said.trim().lines().last().unwrap_or(""));
    assert!(!output.status.success());
    assert!(said.contains("the written disable tables of sky130_fd_sc_hd__ebufn_2"), "{said}");
    assert!(said.contains("no models of sky130_fd_sc_hd__ebufn_2"), "{said}");
    assert_no_run(&build, &said);
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn disable_criterion_fails_for_a_configured_driver_without_a_sweep() {
    println!("check disable-criterion: a configured driver in neither study nor report cells fails before any run");
    let dir = folder("criterion-unswept");
    let mut table = config_table(&[
        "sky130_fd_sc_hd__ebufn_1",
        "sky130_fd_sc_hd__ebufn_8",
        "sky130_fd_sc_hd__einvp_2",
        "sky130_fd_sc_hd__einvn_4",
    ]);
    let disable = table["disable"].as_table_mut().unwrap();
    disable.insert("report_cells".into(), toml::Value::Array(vec!["sky130_fd_sc_hd__einvp_2".into()]));
    let config = dir.join("unswept.toml");
    std::fs::write(&config, toml::to_string(&table).unwrap()).unwrap();
    let build = held_build(&dir);
    let output = Command::new(env!("CARGO_BIN_EXE_guts"))
        .args(["check", "disable-criterion", "--jobs", "1", "--config"])
        .arg(&config)
        .arg("--build")
        .arg(&build)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("  {}", stderr.trim());
    assert!(!output.status.success());
    assert!(stderr.contains("sky130_fd_sc_hd__einvn_4 has a disable arc but is in neither"), "{stderr}");
    assert_no_run(&build, &stderr);
    std::fs::remove_dir_all(&dir).unwrap();
}
