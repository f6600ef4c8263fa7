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
