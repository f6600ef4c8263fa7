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
