// Command line refusals

use std::path::PathBuf;
use std::process::Command;

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("guts-test-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

#[test]
fn worker_counts_outside_the_limit_are_refused() {
    println!("--jobs 0 and --jobs 100000 are refused before a build folder is made");
    let folder = folder("jobs");
    for command in [&["check", "unseen"][..], &["run"][..]] {
        for jobs in ["0", "100000"] {
            // run the command on a fresh build folder
            let build = folder.join(format!("build-{}-{jobs}", command.join("-")));
            let output = Command::new(env!("CARGO_BIN_EXE_guts"))
                .args(command)
                .args(["--jobs", jobs, "--build"])
                .arg(&build)
                .output()
                .unwrap();
            let stderr = String::from_utf8_lossy(&output.stderr);
            println!("  guts {} --jobs {jobs}: {}", command.join(" "), stderr.lines().next().unwrap_or(""));

            // check the refusal
            assert!(!output.status.success(), "guts {} --jobs {jobs} was accepted", command.join(" "));
            assert!(stderr.contains("--jobs") && stderr.contains("256"), "the message must name --jobs and 256");
            assert!(!build.exists(), "guts {} --jobs {jobs} made {}", command.join(" "), build.display());
        }
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

/// Run guts delay on ebufn_1's data arc with an empty build folder; its exit code and what it printed
fn delay(name: &str, arguments: &[&str]) -> (Option<i32>, String, String) {
    let build = folder(name);
    let output = Command::new(env!("CARGO_BIN_EXE_guts"))
        .args(["delay", "sky130_fd_sc_hd__ebufn_1", "--related", "A", "--type", "combinational"])
        .args(arguments)
        .arg("--build")
        .arg(&build)
        .output()
        .unwrap();
    std::fs::remove_dir_all(&build).unwrap();
    (
        output.status.code(),
        String::from_utf8_lossy(&output.stdout).to_string(),
        String::from_utf8_lossy(&output.stderr).to_string(),
    )
}

#[test]
fn negative_values_reach_the_range_checks() {
    println!("guts delay takes negative numbers as values, and its own range checks refuse those past a range");
    let condition = |supply: &'static str, temperature: &'static str, slew: &'static str, load: &'static str| {
        ["--supply", supply, "--temperature", temperature, "--slew", slew, "--load", load]
    };

    // answer at -25 C
    let (code, stdout, stderr) = delay("negative-answer", &condition("1.8", "-25", "0.3", "0.0116"));
    println!("  --temperature -25: {}", stdout.lines().next().unwrap_or(&stderr));
    assert_eq!(code, Some(0), "{stderr}");
    assert!(stdout.contains("at 1.8 V, -25 C") && stdout.contains("rise: delay"), "{stdout}");

    // refuse negatives past a range
    let cases = [
        ("temperature just past -25", condition("1.8", "-25.01", "0.3", "0.0116"), "temperature -25.01 C is outside"),
        ("negative supply", condition("-1.8", "25", "0.3", "0.0116"), "supply -1.8 V is outside"),
        ("negative slew", condition("1.8", "25", "-0.3", "0.0116"), "slew -0.3 ns"),
        ("negative load", condition("1.8", "25", "0.3", "-0.0116"), "load -0.0116 pF"),
    ];
    for (what, arguments, message) in cases {
        let (code, _, stderr) = delay("negative-refused", &arguments);
        println!("  {what}: {}", stderr.lines().last().unwrap_or(""));
        assert_eq!(code, Some(1), "{what} must be refused by guts, not by the parser: {stderr}");
        assert!(stderr.contains("guts: error:") && stderr.contains(message), "{what}: {stderr}");
        assert!(!stderr.contains("unexpected argument"), "{what}: {stderr}");
    }
}

#[test]
fn benchmark_counts_past_the_limit_are_refused() {
    println!("guts delay --benchmark takes 1 to {} queries", guts::delay::MOST_QUERIES);
    let condition = ["--supply", "1.8", "--temperature", "25", "--slew", "0.3", "--load", "0.0116"];
    let most = guts::delay::MOST_QUERIES.to_string();
    let past = (guts::delay::MOST_QUERIES + 1).to_string();

    // refuse zero and one past the limit
    for count in ["0", past.as_str()] {
        let (code, _, stderr) = delay("benchmark-past", &[&condition[..], &["--benchmark", count]].concat());
        println!("  --benchmark {count}: {}", stderr.lines().next().unwrap_or(""));
        assert_eq!(code, Some(2), "--benchmark {count} was accepted: {stderr}");
        assert!(stderr.contains("--benchmark") && stderr.contains(&most), "the message must name the limit: {stderr}");
    }

    // The limit itself passes the parser and fails on the cell, which the kit does not ship.
    let build = folder("benchmark-most");
    let output = Command::new(env!("CARGO_BIN_EXE_guts"))
        .args(["delay", "sky130_fd_sc_hd__ebufn_0", "--related", "A", "--type", "combinational"])
        .args(condition)
        .args(["--benchmark", most.as_str(), "--build"])
        .arg(&build)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("  --benchmark {most}: {}", stderr.lines().last().unwrap_or(""));
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("cell sky130_fd_sc_hd__ebufn_0 is not in library"), "{stderr}");

    // refuse past the limit in the library too
    let config = guts::config::Config::embedded().unwrap();
    let query = guts::delay::Query {
        cell: "sky130_fd_sc_hd__ebufn_1".into(),
        related: Some("A".into()),
        timing_type: Some("combinational".into()),
        sense: None,
        all: false,
        supply: 1.8,
        temperature: 25.0,
        slew: 0.3,
        load: 0.0116,
    };
    let error =
        guts::delay::benchmark(&config, &build, &query, guts::delay::MOST_QUERIES + 1, false).unwrap_err().to_string();
    println!("  library, {past} queries: {error}");
    assert!(error.contains(&most), "{error}");
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn benchmark_prints_its_figures_as_json() {
    println!("guts delay --benchmark 1000 --json prints one JSON object of its figures");
    let condition = ["--supply", "1.8", "--temperature", "25", "--slew", "0.3", "--load", "0.0116"];
    let (code, stdout, stderr) =
        delay("benchmark-json", &[&condition[..], &["--benchmark", "1000", "--json"]].concat());
    println!("  {}", stdout.trim());
    assert_eq!(code, Some(0), "{stderr}");
    let lines: Vec<&str> = stdout.lines().collect();
    assert_eq!(lines.len(), 1, "{stdout}");
    let figures: serde_json::Value = serde_json::from_str(lines[0]).unwrap();
    assert_eq!(figures["cell"], "sky130_fd_sc_hd__ebufn_1");
    assert_eq!(figures["queries"], 1000);
    assert_eq!((figures["arcs"].as_u64(), figures["models"].as_u64()), (Some(1), Some(4)));
    assert!(figures["transients"].as_u64().is_some_and(|count| count >= 1), "{stdout}");
    for key in ["query_us", "transients_s", "loads_s", "ratio", "ratio_with_loads"] {
        assert!(figures[key].as_f64().is_some_and(|value| value > 0.0 && value.is_finite()), "{key}: {stdout}");
    }
}

#[test]
fn a_table_limit_below_the_shipped_grid_is_refused() {
    println!("liberty.max_points: one below the longest shipped index refused before any run, the index itself taken");
    let config = guts::config::Config::embedded().unwrap();
    let shipped = guts::plan::Shipped::read(&config).unwrap();
    let longest = shipped
        .cells
        .values()
        .flat_map(|plan| &plan.arcs)
        .map(|arc| arc.slews.len().max(arc.loads.len()))
        .max()
        .unwrap();
    let limited = |points: usize| guts::config::DEFAULT.replace("max_points = 32", &format!("max_points = {points}"));

    // refuse one below through guts run
    let folder = folder("max-points");
    let path = folder.join("below.toml");
    std::fs::write(&path, limited(longest - 1)).unwrap();
    let build = folder.join("build");
    let output = Command::new(env!("CARGO_BIN_EXE_guts"))
        .args(["run", "--jobs", "1", "--config"])
        .arg(&path)
        .arg("--build")
        .arg(&build)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("  max_points = {}: {}", longest - 1, stderr.lines().last().unwrap_or(""));
    assert!(!output.status.success());
    assert!(stderr.contains("liberty.max_points") && stderr.contains(&format!("{longest} points")), "{stderr}");
    assert!(!build.exists(), "the refused run made {}", build.display());

    // take the longest index itself
    let at = guts::config::Config::parse(&limited(longest)).unwrap();
    guts::plan::Shipped::read(&at).unwrap();
    println!("  max_points = {longest}: read");
    std::fs::remove_dir_all(&folder).unwrap();
}
