// guts delay tests

use guts::check::unseen;
use guts::condition::Condition;
use guts::config::Config;
use guts::delay::{self, Query};
use guts::liberty;
use guts::measure;
use guts::models::CellModels;
use guts::plan::{Netlist, Shipped, Testbench};
use guts::simulate::Simulator;
use guts::target::{Edge, Quantity};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};
use std::process::Command;

const EBUFN_1: &str = "sky130_fd_sc_hd__ebufn_1";
const EBUFN_8: &str = "sky130_fd_sc_hd__ebufn_8";

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("guts-delay-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Run guts delay on the committed models; its success and what it printed
fn guts(arguments: &[&str]) -> (bool, String) {
    guts_in(&folder("empty-build"), arguments)
}

/// Run guts delay on the models of a build folder
fn guts_in(build: &Path, arguments: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_guts"))
        .arg("delay")
        .args(arguments)
        .arg("--build")
        .arg(build)
        .output()
        .expect("guts runs");
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), printed)
}

fn query(cell: &str, related: &str, timing_type: &str, condition: [f64; 4]) -> Query {
    Query {
        cell: cell.into(),
        related: Some(related.into()),
        timing_type: Some(timing_type.into()),
        sense: None,
        all: false,
        supply: condition[0],
        temperature: condition[1],
        slew: condition[2],
        load: condition[3],
    }
}

fn committed(cell: &str) -> CellModels {
    let (expected, shipped) = delay::expected(&Config::embedded().unwrap(), cell).unwrap();
    CellModels::open(Path::new("/nonexistent/guts-build"), &shipped, &expected).expect("committed models")
}

fn z_of(cell: &str) -> f64 {
    delay::z_capacitance(&Config::embedded().unwrap(), &committed(cell), "Z").unwrap()
}

#[test]
fn answers_agree_with_a_direct_run_away_from_the_sample_conditions() {
    println!("guts delay against direct libngspice runs of ebufn_1 at 1.73 V and 61 C, the load given as a total");
    let config = Config::embedded().unwrap();
    let shipped = Shipped::read(&config).unwrap();
    let plan = shipped.plan(EBUFN_1).unwrap();
    let models = committed(EBUFN_1);
    let z = z_of(EBUFN_1);
    let external = 0.0085;
    let total = z + external;

    // answer both arcs from the models
    let mut testbenches = Vec::new();
    let mut answers = Vec::new();
    for (related, timing_type) in [("A", "combinational"), ("TE_B", "three_state_enable")] {
        let query = query(EBUFN_1, related, timing_type, [1.73, 61.0, 0.3, total]);
        let arc = delay::select(&models, &query).unwrap()[0];
        answers.push(delay::answer(&models, arc, &query, z).unwrap());

        // simulate the same point with the kit's netlist
        let planned = plan.arcs.iter().find(|planned| planned.key.name() == arc.arc).unwrap();
        testbenches.push(Testbench::Arc {
            cell: EBUFN_1.into(),
            inputs: plan.inputs.clone(),
            arc: planned.clone(),
            netlist: Netlist::Kit,
            conditions: vec![Condition { supply: 1.73, temperature: 61.0, slew: 0.3, load: external }],
            settle: config.settle[EBUFN_1].clone(),
        });
    }
    let build = folder("direct");
    let program = Path::new(env!("CARGO_BIN_EXE_guts"));
    let simulator =
        Simulator::open_with_program(&shipped.kit, &shipped.header, &shipped.process, &build, 2, program).unwrap();
    let runs = simulator.run(&testbenches, "delay test").unwrap();

    // compare every value within 5 % or 2 ps
    for ((answer, testbench), runs) in answers.iter().zip(&testbenches).zip(&runs) {
        let Testbench::Arc { arc, .. } = testbench else { unreachable!() };
        let direct = measure::arc_values(arc, runs).unwrap().remove(0).unwrap();
        for edge in &answer.edges {
            for value in edge.values.as_ref().unwrap() {
                let measured = direct[&(value.edge, value.quantity)];
                let allowed = (0.05 * measured.abs()).max(0.002);
                println!(
                    "  {} {} {}: guts delay {:.5} ns, direct {:.5} ns",
                    arc.key.name(),
                    value.edge.name(),
                    value.quantity.name(),
                    value.ns,
                    measured
                );
                assert!((value.ns - measured).abs() <= allowed, "{} against {measured}", value.ns);
            }
        }
    }
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn answers_agree_with_opensta_on_a_net_it_reports() {
    println!("guts delay against OpenSTA's report_dcalc on ebufn_8 driving a net, the written Liberty at tt_025C_1v80");
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let script = format!(
        "read_liberty {}\nread_verilog {}\nlink_design ebufn8_net\nset_load 0.05 [get_ports z]\n\
         set_input_transition 0.3 [get_ports {{a te_b}}]\nreport_net -digits 6 z\n\
         report_dcalc -digits 6 -from driver/A -to driver/Z\nreport_dcalc -digits 6 -from driver/TE_B -to driver/Z\nexit\n",
        root.join("liberty/guts__tt_025C_1v80.lib").display(),
        root.join("tests/cases/delay/ebufn8_net.v").display()
    );
    let dir = folder("sta");
    std::fs::write(dir.join("dcalc.tcl"), script).unwrap();
    let output =
        Command::new("sta").args(["-no_init", "-exit", "dcalc.tcl"]).current_dir(&dir).output().expect("sta runs");
    let printed = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "{printed}");

    // read the net's total and each arc's delays and slews in order
    let total: f64 = printed
        .lines()
        .find_map(|line| line.trim().strip_prefix("Total capacitance:"))
        .expect("report_net prints the total")
        .trim()
        .parse()
        .unwrap();
    let mut reported = Vec::new();
    let mut arc = String::new();
    for line in printed.lines() {
        let line = line.trim();
        if line.contains(" -> Z ") || line.starts_with("A ") {
            arc = line.to_string();
        }
        for (prefix, quantity) in [("Delay = ", Quantity::Delay), ("Slew = ", Quantity::Slew)] {
            if let Some(value) = line.strip_prefix(prefix) {
                reported.push((arc.clone(), quantity, value.parse::<f64>().unwrap()));
            }
        }
    }
    println!("  total net capacitance {total} pF, {} values reported", reported.len());

    // answer the same arcs at the total
    let models = committed(EBUFN_8);
    let z = z_of(EBUFN_8);
    let answer = |related: &str, timing_type: &str| {
        let query = query(EBUFN_8, related, timing_type, [1.8, 25.0, 0.3, total]);
        let arc = delay::select(&models, &query).unwrap()[0];
        delay::answer(&models, arc, &query, z).unwrap()
    };
    let value = |answer: &delay::ArcAnswer, edge: Edge, quantity: Quantity| -> f64 {
        let edge = answer.edges.iter().find(|found| found.edge == edge).unwrap();
        edge.values.as_ref().unwrap().iter().find(|value| value.quantity == quantity).unwrap().ns
    };
    let data = answer("A", "combinational");
    let enable = answer("TE_B", "three_state_enable");
    let disable = answer("TE_B", "three_state_disable");
    let expected = [
        ("A v -> Z v", Quantity::Delay, value(&data, Edge::Fall, Quantity::Delay)),
        ("A v -> Z v", Quantity::Slew, value(&data, Edge::Fall, Quantity::Slew)),
        ("TE_B ^ -> Z 0Z", Quantity::Delay, value(&disable, Edge::Rise, Quantity::Delay)),
        ("TE_B v -> Z Z1", Quantity::Delay, value(&enable, Edge::Rise, Quantity::Delay)),
        ("TE_B v -> Z Z1", Quantity::Slew, value(&enable, Edge::Rise, Quantity::Slew)),
        ("TE_B v -> Z Z0", Quantity::Delay, value(&enable, Edge::Fall, Quantity::Delay)),
        ("TE_B v -> Z Z0", Quantity::Slew, value(&enable, Edge::Fall, Quantity::Slew)),
    ];

    // agree within the table's interpolation, 1 %
    for (arc, quantity, ours) in expected {
        let theirs = reported
            .iter()
            .find(|(found, found_quantity, _)| found == arc && *found_quantity == quantity)
            .unwrap_or_else(|| panic!("OpenSTA reported no {} for {arc}:\n{printed}", quantity.name()))
            .2;
        println!("  {arc} {}: OpenSTA {theirs:.6} ns, guts delay {ours:.6} ns", quantity.name());
        assert!((ours - theirs).abs() <= 0.01 * theirs.abs(), "{arc}: {ours} against {theirs}");
    }
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn each_form_of_the_command_answers() {
    println!("guts delay: one arc, --all and --json");
    let total = format!("{}", z_of(EBUFN_1) + 0.01);
    let condition = ["--supply", "1.8", "--temperature", "25", "--slew", "0.3", "--load", total.as_str()];

    // one arc as text
    let (passed, printed) = guts(&[&[EBUFN_1, "--related", "A", "--type", "combinational"][..], &condition].concat());
    println!("{printed}");
    assert!(passed, "{printed}");
    assert!(printed.contains("models of sky130_fd_sc_hd__ebufn_1 from"), "{printed}");
    assert!(printed.contains("rise: delay") && printed.contains("fall: delay"), "{printed}");

    // every arc, a refused disable edge listed
    let (passed, printed) = guts(&[&[EBUFN_1, "--all"][..], &condition].concat());
    println!("{printed}");
    assert!(passed, "{printed}");
    assert!(printed.contains("0 to Z: delay") && printed.contains("1 to Z: refused"), "{printed}");

    // one object an edge as JSON
    let (passed, printed) = guts(&[&[EBUFN_1, "--all", "--json"][..], &condition].concat());
    assert!(passed, "{printed}");
    let objects: Vec<serde_json::Value> =
        printed.lines().filter(|line| line.starts_with('{')).map(|line| serde_json::from_str(line).unwrap()).collect();
    assert_eq!(objects.len(), 6, "{printed}");
    assert!(objects[0]["delay_ns"].as_f64().unwrap() > 0.0);
    assert_eq!(objects[0]["supply_v"].as_f64(), Some(1.8));
    assert!(objects[5]["refused"].as_str().is_some(), "{printed}");
    assert!(objects[4].get("output_slew_ns").is_none(), "a disable edge has no slew");

    // a disable arc alone fails on its refused edge after printing the served one
    let (passed, printed) =
        guts(&[&[EBUFN_1, "--related", "TE_B", "--type", "three_state_disable"][..], &condition].concat());
    assert!(!passed && printed.contains("0 to Z: delay") && printed.contains("refused"), "{printed}");
}

#[test]
fn a_served_edge_left_out_shows_the_figure_of_the_open_list() {
    println!("guts delay: mux2_4's A0 rise edge is served and named left out at the figure that signoff/pending holds");
    // read the figure of the open list
    let pending = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).unwrap();
    let key = "arc:sky130_fd_sc_hd__mux2_4/A0_X_combinational_positive_unate/rise worst error ";
    let row = pending.lines().find_map(|line| line.strip_prefix(key)).expect("the open list holds the A0 rise edge");
    let figure = row.split(' ').next().unwrap();

    // ask for the edge
    let condition = ["--supply", "1.8", "--temperature", "25", "--slew", "0.3", "--load", "0.01"];
    let arc = ["sky130_fd_sc_hd__mux2_4", "--related", "A0", "--type", "combinational"];
    let (passed, printed) = guts(&[&arc[..], &condition].concat());
    println!("{printed}");
    assert!(passed, "{printed}");
    assert!(printed.contains("rise: delay"), "{printed}");
    assert!(
        printed.contains(&format!("(served, left out of the Liberty at {figure} times the write bound)")),
        "{printed}"
    );
}

#[test]
fn queries_at_each_end_are_answered_and_just_past_refused() {
    println!("guts delay: every range end answered, a point just past it refused with the range named");
    let z = z_of(EBUFN_1);
    let models = committed(EBUFN_1);
    let middle = [1.8, 25.0, 0.3, z + 0.01];
    let (low_load, high_load) = (z + 0.0005, z + 0.07599874);
    let cases: [(usize, f64, f64, &str); 4] = [
        (0, 1.60, 1.95, "supply"),
        (1, -25.0, 100.0, "temperature"),
        (2, 0.01, 1.5, "slew"),
        (3, low_load, high_load, "load"),
    ];
    for (index, low, high, name) in cases {
        for (end, past) in [(low, low - (high - low) * 1e-4), (high, high + (high - low) * 1e-4)] {
            let mut at = middle;
            at[index] = end;
            let answered =
                delay::answer(&models, &models.summary.arcs[0], &query(EBUFN_1, "A", "combinational", at), z);
            assert!(answered.is_ok(), "{name} {end}: {:?}", answered.err());
            at[index] = past;
            let error = delay::answer(&models, &models.summary.arcs[0], &query(EBUFN_1, "A", "combinational", at), z)
                .unwrap_err()
                .to_string();
            println!("  {name} {past}: {error}");
            assert!(error.contains(name) && error.contains("outside the fitted range"), "{error}");
        }
    }
}

#[test]
fn bad_queries_are_refused_with_their_reason() {
    println!("guts delay: unknown names, a load under the Z capacitance and a garbled model file");
    let total = format!("{}", z_of(EBUFN_1) + 0.01);
    let condition = ["--supply", "1.8", "--temperature", "25", "--slew", "0.3", "--load", total.as_str()];
    let under = format!("{}", z_of(EBUFN_1) * 0.9);
    let low = ["--supply", "1.8", "--temperature", "25", "--slew", "0.3", "--load", under.as_str()];
    let cases: Vec<(&str, Vec<&str>, &str)> = vec![
        (
            "unknown cell",
            [&["sky130_fd_sc_hd__ebufn_0", "--all"][..], &condition].concat(),
            "is not a cell of the configuration",
        ),
        (
            "unknown pin",
            [&[EBUFN_1, "--related", "B", "--type", "combinational"][..], &condition].concat(),
            "has no arc from B",
        ),
        (
            "unknown type",
            [&[EBUFN_1, "--related", "A", "--type", "setup_rising"][..], &condition].concat(),
            "of type setup_rising",
        ),
        (
            "unknown sense",
            [&[EBUFN_1, "--related", "A", "--type", "combinational", "--sense", "negative_unate"][..], &condition]
                .concat(),
            "and sense negative_unate",
        ),
        (
            "load under Z",
            [&[EBUFN_1, "--related", "A", "--type", "combinational"][..], &low].concat(),
            "is not above the Z capacitance",
        ),
        (
            "two arcs without a sense",
            [&["sky130_fd_sc_hd__mux2_4", "--related", "S", "--type", "combinational"][..], &condition].concat(),
            "so give --sense",
        ),
    ];
    for (what, arguments, message) in cases {
        let (passed, printed) = guts(&arguments);
        println!("  {what}: {}", printed.lines().last().unwrap_or(""));
        assert!(!passed, "{what}: {printed}");
        assert!(printed.contains(message), "{what}: {printed}");
    }

    // garble one model file of a copy
    let build = folder("garbled");
    let copy = build.join("models").join(EBUFN_1);
    std::fs::create_dir_all(&copy).unwrap();
    let committed = Path::new(env!("CARGO_MANIFEST_DIR")).join("models").join(EBUFN_1);
    for entry in std::fs::read_dir(&committed).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, copy.join(path.file_name().unwrap())).unwrap();
    }
    let garbled = copy.join("A_Z_combinational_positive_unate_rise_delay.json");
    let text = std::fs::read_to_string(&garbled).unwrap().replacen("\"coefficients\"", "\"coefficients\" oops", 1);
    std::fs::write(&garbled, text).unwrap();
    reseal(&build, EBUFN_1);
    let output = Command::new(env!("CARGO_BIN_EXE_guts"))
        .args([&["delay", EBUFN_1, "--related", "A", "--type", "combinational"][..], &condition].concat())
        .arg("--build")
        .arg(&build)
        .output()
        .unwrap();
    let printed = String::from_utf8_lossy(&output.stderr).to_string();
    println!("  garbled model: {}", printed.lines().last().unwrap_or(""));
    assert!(!output.status.success());
    assert!(printed.contains("A_Z_combinational_positive_unate_rise_delay.json"), "{printed}");
    assert!(printed.contains("does not parse as JSON"), "{printed}");
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn a_build_that_is_a_file_is_refused() {
    println!("guts delay: --build naming a regular file is refused, with and without --benchmark");
    let dir = folder("build-file");
    let file = dir.join("build");
    std::fs::write(&file, "not a folder\n").unwrap();
    let condition = ["--supply", "1.8", "--temperature", "25", "--slew", "0.3", "--load", "0.01"];
    for extra in [&[][..], &["--benchmark", "1"][..]] {
        let output = Command::new(env!("CARGO_BIN_EXE_guts"))
            .args([&["delay", EBUFN_1, "--related", "A", "--type", "combinational"][..], &condition, extra].concat())
            .arg("--build")
            .arg(&file)
            .output()
            .unwrap();
        let said = String::from_utf8_lossy(&output.stderr).to_string();
        println!("  {extra:?}: {}", said.trim());
        assert!(!output.status.success(), "{said}");
        assert!(said.contains(&format!("--build {} is not a folder", file.display())), "{said}");
    }
    std::fs::remove_dir_all(&dir).unwrap();
}

/// A build folder holding a copy of the committed models of some cells
fn copy_of(name: &str, cells: &[&str]) -> PathBuf {
    let build = folder(name);
    for cell in cells {
        let copy = build.join("models").join(cell);
        std::fs::create_dir_all(&copy).unwrap();
        let committed = Path::new(env!("CARGO_MANIFEST_DIR")).join("models").join(cell);
        for entry in std::fs::read_dir(&committed).unwrap() {
            let path = entry.unwrap().path();
            std::fs::copy(&path, copy.join(path.file_name().unwrap())).unwrap();
        }
    }
    build
}

/// Change the cell summary of a copy
fn edit_summary(build: &Path, cell: &str, change: impl Fn(&mut serde_json::Value)) {
    let path = build.join("models").join(cell).join("cell.json");
    let mut summary: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
    change(&mut summary);
    std::fs::write(&path, serde_json::to_string_pretty(&summary).unwrap()).unwrap();
}

/// Record the SHA-256 of every model file of a copy in its summary, as a run that stored them would
fn reseal(build: &Path, cell: &str) {
    let folder = build.join("models").join(cell);
    edit_summary(build, cell, |summary| {
        for (name, digest) in summary["sha256"].as_object_mut().unwrap() {
            let bytes = std::fs::read(folder.join(name)).unwrap();
            *digest = Sha256::digest(&bytes).iter().map(|byte| format!("{byte:02x}")).collect::<String>().into();
        }
    });
}

/// What `guts delay`, the Liberty build and `guts check unseen` say of the models of a cell in a
/// build folder: None where each reads them, its error otherwise
fn readers(build: &Path, cell: &str, related: &str, timing_type: &str) -> Vec<(&'static str, Option<String>)> {
    // ask guts delay
    let total = format!("{}", z_of(cell) + 0.01);
    let output = Command::new(env!("CARGO_BIN_EXE_guts"))
        .args(["delay", cell, "--related", related, "--type", timing_type, "--supply", "1.8", "--temperature", "25"])
        .args(["--slew", "0.3", "--load", total.as_str(), "--build"])
        .arg(build)
        .output()
        .expect("guts runs");
    let printed = String::from_utf8_lossy(&output.stderr).to_string();
    let delay = (!output.status.success()).then_some(printed);

    // build the Liberty and plan the unseen points
    let mut config = Config::embedded().unwrap();
    config.cells = vec![cell.to_string()];
    let shipped = Shipped::read(&config).unwrap();
    let written =
        liberty::build::write_corners(&config, &shipped.kit, &shipped.header, &shipped.liberty_cells(), build, "test");
    let planned = unseen::testbenches(&config, &shipped, build);
    vec![
        ("guts delay", delay),
        ("Liberty build", written.err().map(|error| format!("{error:#}"))),
        ("guts check unseen", planned.err().map(|error| format!("{error:#}"))),
    ]
}

/// Assert that every reader refuses with a message that contains `message`
fn all_refuse(said: &[(&str, Option<String>)], message: &str) {
    for (reader, error) in said {
        let error = error.as_deref().unwrap_or_else(|| panic!("{reader} read the models"));
        println!("  {reader}: {}", error.lines().last().unwrap_or(""));
        assert!(error.contains(message), "{reader}: {error}");
    }
}

#[test]
fn every_reader_refuses_a_model_file_copied_from_another_cell() {
    println!("readers: ebufn_1's enable rise delay copied under ebufn_8 is refused by every reader of model files");
    let build = copy_of("swapped", &[EBUFN_8]);
    for (reader, error) in readers(&build, EBUFN_8, "TE_B", "three_state_enable") {
        assert!(error.is_none(), "{reader} refuses the untouched copy: {error:?}");
    }

    // swap one file
    let name = "TE_B_Z_three_state_enable_negative_unate_rise_delay.json";
    let committed = Path::new(env!("CARGO_MANIFEST_DIR")).join("models");
    std::fs::copy(committed.join(EBUFN_1).join(name), build.join("models").join(EBUFN_8).join(name)).unwrap();
    reseal(&build, EBUFN_8);
    all_refuse(&readers(&build, EBUFN_8, "TE_B", "three_state_enable"), "records cell sky130_fd_sc_hd__ebufn_1");
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn every_reader_refuses_a_model_file_moved_into_another_edge() {
    println!("readers: ebufn_1's disable fall delay copied over its rise delay, the edge edited, is refused by each");
    let build = copy_of("moved-edge", &[EBUFN_1]);
    let query = ["--related", "TE_B", "--type", "three_state_disable", "--supply", "1.8", "--temperature", "25"];
    let point = ["--slew", "0.1", "--load", "0.01"];
    let (_, before) = guts_in(&build, &[&[EBUFN_1][..], &query, &point].concat());
    println!("  before: {}", before.lines().find(|line| line.contains("0 to Z")).unwrap_or(""));
    assert!(before.contains("0 to Z: delay"), "{before}");

    // move the fall delay into the rise delay's place
    let folder = build.join("models").join(EBUFN_1);
    let rise = folder.join("TE_B_Z_three_state_disable_positive_unate_rise_delay.json");
    let fall = folder.join("TE_B_Z_three_state_disable_positive_unate_fall_delay.json");
    let text = std::fs::read_to_string(fall).unwrap().replacen("\"edge\": \"fall\"", "\"edge\": \"rise\"", 1);
    assert!(text.contains("\"edge\": \"rise\""), "the edge is edited");
    std::fs::write(&rise, text).unwrap();
    let (passed, after) = guts_in(&build, &[&[EBUFN_1][..], &query, &point].concat());
    assert!(!passed && !after.contains("0 to Z: delay"), "the moved file is served: {after}");
    all_refuse(
        &readers(&build, EBUFN_1, "TE_B", "three_state_disable"),
        &format!("model file {} has SHA-256", rise.display()),
    );
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn a_refused_edge_names_the_use_bound_of_its_fit() {
    println!("guts delay: ebufn_1's refused 1 to Z edge names the use bound recorded in its summary");
    let query = [EBUFN_1, "--related", "TE_B", "--type", "three_state_disable", "--supply", "1.8"];
    let point = ["--temperature", "25", "--slew", "0.1", "--load", "0.01"];
    let (_, printed) = guts(&[&query[..], &point].concat());
    let refusal =
        |printed: &str| printed.lines().find(|line| line.contains("1 to Z: refused")).unwrap_or("").to_string();
    println!("  committed: {}", refusal(&printed));
    assert!(refusal(&printed).contains("misses 5 % or 2 ps"), "{printed}");

    // record a use bound of 4 % or 1.5 ps
    let build = copy_of("use-bound", &[EBUFN_1]);
    edit_summary(&build, EBUFN_1, |summary| {
        for arc in summary["arcs"].as_array_mut().unwrap() {
            for target in arc["targets"].as_array_mut().unwrap() {
                target["use_bound"] = serde_json::json!({"relative": 0.04, "absolute": 0.0015});
            }
        }
    });
    let (passed, printed) = guts_in(&build, &[&query[..], &point].concat());
    println!("  4 % or 1.5 ps: {}", refusal(&printed));
    assert!(!passed, "{printed}");
    assert!(refusal(&printed).contains("misses 4 % or 1.5 ps on its out-of-fold"), "{printed}");
    assert!(!printed.contains("5 % or 2 ps"), "{printed}");

    // refuse a garbled bound
    edit_summary(&build, EBUFN_1, |summary| summary["arcs"][0]["targets"][0]["use_bound"]["relative"] = (-0.04).into());
    let (passed, printed) = guts_in(&build, &[&query[..], &point].concat());
    println!("  -4 %: {}", printed.lines().last().unwrap_or(""));
    assert!(
        !passed && printed.contains("the use bound of target A_Z_combinational_positive_unate_rise_delay"),
        "{printed}"
    );
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn every_reader_refuses_a_tristate_output_without_a_z_capacitance_above_zero() {
    println!("readers: ebufn_1 without its Z capacitance, or with one of zero, is refused by every reader");
    let build = copy_of("no-z", &[EBUFN_1]);
    edit_summary(&build, EBUFN_1, |summary| {
        for pins in summary["capacitance"].as_object_mut().unwrap().values_mut() {
            pins.as_object_mut().unwrap().remove("Z");
        }
    });
    all_refuse(&readers(&build, EBUFN_1, "A", "combinational"), "tri-state output Z has no Z capacitance");
    std::fs::remove_dir_all(&build).unwrap();

    let build = copy_of("zero-z", &[EBUFN_1]);
    edit_summary(&build, EBUFN_1, |summary| {
        for pins in summary["capacitance"].as_object_mut().unwrap().values_mut() {
            for state in pins["Z"]["states"].as_array_mut().unwrap() {
                state["rising_ramp"] = 0.0.into();
                state["falling_ramp"] = 0.0.into();
            }
        }
    });
    all_refuse(&readers(&build, EBUFN_1, "A", "combinational"), "pin Z at tt_025C_1v80 has a capacitance of 0 pF");
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn every_reader_refuses_capacitances_measured_at_other_conditions_than_the_corner() {
    println!("readers: ebufn_1's capacitances recorded at tt_025C_1v80 but at 1.60 V and 100 C are refused");
    let build = copy_of("hot-corner", &[EBUFN_1]);
    edit_summary(&build, EBUFN_1, |summary| {
        summary["conditions"]["tt_025C_1v80"]["supply"] = 1.6.into();
        summary["conditions"]["tt_025C_1v80"]["temperature"] = 100.0.into();
    });
    let said = readers(&build, EBUFN_1, "A", "combinational");
    all_refuse(&said, "capacitances at tt_025C_1v80 were measured at process tt, 1.6 V, 100 C");
    all_refuse(&said, "but the configured corner tt_025C_1v80 is at process tt, 1.8 V, 25 C");
    std::fs::remove_dir_all(&build).unwrap();

    let build = copy_of("no-conditions", &[EBUFN_1]);
    edit_summary(&build, EBUFN_1, |summary| {
        summary.as_object_mut().unwrap().remove("conditions");
    });
    all_refuse(&readers(&build, EBUFN_1, "A", "combinational"), "missing field `conditions`");
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn every_reader_refuses_a_z_state_with_the_driver_on() {
    println!("readers: a Z state {{A: 1, TE_B: 0}} of 6 fF added to ebufn_1's summary is refused by every reader");
    let build = copy_of("driver-on", &[EBUFN_1]);
    edit_summary(&build, EBUFN_1, |summary| {
        let states = summary["capacitance"]["tt_025C_1v80"]["Z"]["states"].as_array_mut().unwrap();
        states.push(
            serde_json::json!({"inputs": {"A": true, "TE_B": false}, "rising_ramp": 0.006, "falling_ramp": 0.006}),
        );
    });
    all_refuse(
        &readers(&build, EBUFN_1, "A", "combinational"),
        "Z state {A: 1, TE_B: 0} of output Z at tt_025C_1v80 leaves the driver on",
    );
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn every_reader_refuses_a_tristate_output_stripped_of_its_arcs_and_z() {
    println!("readers: ebufn_1's summary without the TE_B arcs and Z is refused, because the kit tri-states Z");
    let build = copy_of("no-enable", &[EBUFN_1]);
    edit_summary(&build, EBUFN_1, |summary| {
        summary["arcs"].as_array_mut().unwrap().retain(|arc| arc["related_pin"] != "TE_B");
        summary["sha256"].as_object_mut().unwrap().retain(|name, _| !name.starts_with("TE_B_"));
        summary["capacitance"]["tt_025C_1v80"].as_object_mut().unwrap().remove("Z");
    });
    all_refuse(
        &readers(&build, EBUFN_1, "A", "combinational"),
        "tri-state output Z has no Z capacitance at tt_025C_1v80",
    );
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn every_reader_refuses_models_measured_under_other_facts() {
    println!("readers: ebufn_1's models recorded at 10/90 % slew thresholds, or at process ss, are refused");
    let build = copy_of("other-facts", &[EBUFN_1]);
    edit_summary(&build, EBUFN_1, |summary| {
        summary["facts"]["slew_lower_threshold_pct_rise"] = 10.0.into();
        summary["facts"]["slew_upper_threshold_pct_rise"] = 90.0.into();
    });
    all_refuse(&readers(&build, EBUFN_1, "A", "combinational"), "slew_lower_threshold_pct_rise 10 against 20");
    std::fs::remove_dir_all(&build).unwrap();

    let build = copy_of("other-process", &[EBUFN_1]);
    edit_summary(&build, EBUFN_1, |summary| summary["process"] = "ss".into());
    all_refuse(&readers(&build, EBUFN_1, "A", "combinational"), "measured at process ss, not tt");
    std::fs::remove_dir_all(&build).unwrap();

    let build = copy_of("no-facts", &[EBUFN_1]);
    edit_summary(&build, EBUFN_1, |summary| {
        summary.as_object_mut().unwrap().remove("facts");
    });
    all_refuse(&readers(&build, EBUFN_1, "A", "combinational"), "missing field `facts`");
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn every_reader_refuses_a_summary_whose_targets_do_not_pair_up() {
    println!("readers: an ebufn_1 summary that lacks the enable fall slew target is refused by every reader");
    let build = copy_of("short-targets", &[EBUFN_1]);
    edit_summary(&build, EBUFN_1, |summary| {
        for arc in summary["arcs"].as_array_mut().unwrap() {
            if arc["arc"] == "TE_B_Z_three_state_enable_negative_unate" {
                arc["targets"].as_array_mut().unwrap().pop();
            }
        }
    });
    all_refuse(
        &readers(&build, EBUFN_1, "A", "combinational"),
        "lacks target TE_B_Z_three_state_enable_negative_unate_fall_slew",
    );
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn every_reader_refuses_bounds_outside_the_sample_and_wild_answers() {
    println!("readers: ebufn_1's A to Z rise delay with ln_load.max 2.0, or a coefficient of 1e308, is refused");
    let path =
        |build: &Path| build.join("models").join(EBUFN_1).join("A_Z_combinational_positive_unate_rise_delay.json");
    let edit = |build: &Path, change: &dyn Fn(&mut serde_json::Value)| {
        let mut model: serde_json::Value =
            serde_json::from_str(&std::fs::read_to_string(path(build)).unwrap()).unwrap();
        change(&mut model);
        std::fs::write(path(build), serde_json::to_string_pretty(&model).unwrap()).unwrap();
    };
    let build = copy_of("wide-load", &[EBUFN_1]);
    edit(&build, &|model| model["bounds"]["ln_load"]["max"] = 2.0.into());
    reseal(&build, EBUFN_1);
    all_refuse(&readers(&build, EBUFN_1, "A", "combinational"), "is normalised over load");
    std::fs::remove_dir_all(&build).unwrap();

    // The Liberty build and guts delay evaluate the model, guts check unseen only plans its runs.
    let build = copy_of("huge-coefficient", &[EBUFN_1]);
    edit(&build, &|model| model["coefficients"][0] = 1e308.into());
    reseal(&build, EBUFN_1);
    let said = readers(&build, EBUFN_1, "A", "combinational");
    all_refuse(&said[..2], "e308 ns at");
    all_refuse(&said[..2], "more than one span beyond the measured values");
    std::fs::remove_dir_all(&build).unwrap();
}
