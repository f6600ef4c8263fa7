// Staged writes and the fit pool

use guts::config::{Config, DEFAULT};
use guts::fit::arc::{characterisation, ArcFit};
use guts::liberty::build::{expected, write_corners};
use guts::measure::{Capacitances, Measured, Row};
use guts::models::{self, CellModels, KitCell};
use guts::plan::waveform::Waveform;
use guts::plan::{self, Characterisation, Shipped};
use guts::report::{self, Staging};
use guts::simulate::Simulator;
use sha2::{Digest, Sha256};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

const EBUFN_1: &str = "sky130_fd_sc_hd__ebufn_1";
const DATA_ARC: &str = "A_Z_combinational_positive_unate";
const LIBRARY: &str = "liberty/guts__tt_025C_1v80.lib";

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("guts-run-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A build left by an earlier run: ebufn_1's models, a library, the report and a check's report
fn earlier_build(name: &str) -> PathBuf {
    // copy ebufn_1's committed models
    let build = folder(name);
    let committed = Path::new(env!("CARGO_MANIFEST_DIR")).join("models").join(EBUFN_1);
    let models = build.join("models").join(EBUFN_1);
    std::fs::create_dir_all(&models).unwrap();
    for entry in std::fs::read_dir(&committed).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, models.join(path.file_name().unwrap())).unwrap();
    }

    // write the earlier library and report
    std::fs::create_dir_all(build.join("liberty")).unwrap();
    std::fs::create_dir_all(build.join("report")).unwrap();
    std::fs::write(build.join(LIBRARY), "earlier library\n").unwrap();
    std::fs::write(build.join("report/misses.txt"), "earlier misses\n").unwrap();
    std::fs::write(build.join("report/fit.md"), "earlier report\n").unwrap();
    std::fs::write(build.join("report/check_unseen.md"), "earlier check\n").unwrap();
    build
}

/// Every file that a reader finds under the build's models, liberty and report, with its content
fn snapshot(build: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut files = BTreeMap::new();
    let mut pending: Vec<PathBuf> = ["models", "liberty", "report"].iter().map(|name| build.join(name)).collect();
    while let Some(path) = pending.pop() {
        if path.is_dir() {
            pending.extend(std::fs::read_dir(&path).unwrap().map(|entry| entry.unwrap().path()));
        } else if path.is_file() {
            files.insert(path.strip_prefix(build).unwrap().to_path_buf(), std::fs::read(&path).unwrap());
        }
    }
    files
}

/// Check that a reader finds the build as it was
fn unchanged(build: &Path, before: &BTreeMap<PathBuf, Vec<u8>>) {
    let after = snapshot(build);
    println!("  {} files before, {} after", before.len(), after.len());
    assert_eq!(before.keys().collect::<Vec<_>>(), after.keys().collect::<Vec<_>>());
    for (path, content) in before {
        assert!(after[path] == *content, "{} changed", path.display());
    }
    assert!(!build.join("staging").exists(), "the staging folder is left behind");
    let generations = std::fs::read_dir(build.join("generations")).unwrap().count();
    assert_eq!(generations, 1, "the failed run's generation is left behind");
}

/// Longest shipped index of the configured cells
fn longest_index(shipped: &Shipped) -> usize {
    shipped.cells.values().flat_map(|plan| &plan.arcs).map(|arc| arc.slews.len().max(arc.loads.len())).max().unwrap()
}

/// Mark ebufn_1's staged summary as a new fit
fn refit(staging: &Staging) {
    let summary = staging.folder().join("models").join(EBUFN_1).join("cell.json");
    let text = std::fs::read_to_string(&summary).unwrap();
    let (first, rest) = text.split_once('\n').unwrap();
    assert!(first.contains("\"generated\""), "{first}");
    std::fs::write(&summary, format!("{{\"generated\": \"a new fit\",\n{rest}")).unwrap();
}

#[test]
fn a_write_that_fails_leaves_the_build_as_it_was() {
    println!("a Liberty write that fails after the fit: models, library and misses list stay, no staging is left");
    let config = Config::embedded().unwrap();
    let shipped = Shipped::read(&config).unwrap();
    let cells = shipped.liberty_cells();

    // allow only the shipped grid, which the refined tables outgrow
    let longest = longest_index(&shipped);
    let tight = Config::parse(&DEFAULT.replace("max_points = 32", &format!("max_points = {longest}"))).unwrap();
    let build = earlier_build("failed-write");
    let before = snapshot(&build);

    // stage a new fit and a write that fails
    let staging = Staging::start(&build).unwrap();
    refit(&staging);
    let error = write_corners(&tight, &shipped.kit, &shipped.header, &cells, staging.folder(), "test")
        .expect_err("tables that need more than the shipped grid must fail");
    println!("  write with liberty.max_points = {longest}: {error:#}");
    assert!(format!("{error:#}").contains(&format!("above the limit of {longest}")), "{error:#}");
    drop(staging);

    // check the build
    unchanged(&build, &before);
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn a_run_replaces_models_library_and_misses_together() {
    println!("a staged run clears an interrupted one, then replaces models, library and misses list together");
    let config = Config::embedded().unwrap();
    let shipped = Shipped::read(&config).unwrap();
    let cells = shipped.liberty_cells();
    let build = earlier_build("replace");

    // leave an interrupted run behind
    let leftover = build.join("staging").join("models").join("leftover.json");
    std::fs::create_dir_all(leftover.parent().unwrap()).unwrap();
    std::fs::write(&leftover, "{}").unwrap();

    // stage a new fit
    let staging = Staging::start(&build).unwrap();
    assert!(!leftover.exists(), "the interrupted run's folder is not cleared");
    assert!(staging.folder().join("models").join(EBUFN_1).join("cell.json").is_file(), "the models are not copied");
    refit(&staging);

    // write the library and report
    let misses = write_corners(&config, &shipped.kit, &shipped.header, &cells, staging.folder(), "test").unwrap();
    let program = Path::new(env!("CARGO_BIN_EXE_guts"));
    let simulator =
        Simulator::open_with_program(&shipped.kit, &shipped.header, &shipped.process, &build, 1, program).unwrap();
    report::write(staging.folder(), "test", &[], &simulator, &misses).unwrap();
    println!("  {} edges left out", misses.len());
    assert_eq!(std::fs::read_to_string(build.join(LIBRARY)).unwrap(), "earlier library\n", "written before the swap");

    // replace and check
    staging.replace().unwrap();
    let library = std::fs::read_to_string(build.join(LIBRARY)).unwrap();
    assert!(library.starts_with("/* test */") && library.contains("library ("), "the library is not the new one");
    let listed = std::fs::read_to_string(build.join("report/misses.txt")).unwrap();
    assert_eq!(listed.lines().collect::<Vec<_>>(), misses.iter().map(String::as_str).collect::<Vec<_>>());
    assert_ne!(std::fs::read_to_string(build.join("report/fit.md")).unwrap(), "earlier report\n");
    let summary = std::fs::read_to_string(build.join("models").join(EBUFN_1).join("cell.json")).unwrap();
    assert!(summary.starts_with("{\"generated\": \"a new fit\""), "the models are not the new ones");
    assert_eq!(std::fs::read_to_string(build.join("report/check_unseen.md")).unwrap(), "earlier check\n");
    assert!(!build.join("staging").exists(), "the staging folder is left behind");
    std::fs::remove_dir_all(&build).unwrap();
}

/// The embedded default on two supplies and two temperatures
fn small_text() -> String {
    DEFAULT
        .replace("supplies = [1.60, 1.70, 1.80, 1.90, 1.95]", "supplies = [1.60, 1.95]")
        .replace("temperatures = [-25.0, 0.0, 25.0, 50.0, 75.0, 100.0]", "temperatures = [-25.0, 100.0]")
        .replace("supplies = [1.90, 1.95]", "supplies = [1.95]")
        .replace("temperatures = [75.0, 100.0]", "temperatures = [100.0]")
        .replace("supplies = [1.60, 1.80, 1.95]", "supplies = [1.60, 1.95]")
        .replace("temperatures = [-25.0, 25.0, 100.0]", "temperatures = [-25.0, 100.0]")
}

fn small_config() -> Config {
    Config::parse(&small_text()).unwrap()
}

/// Plan ebufn_1's data arc alone and fit it to a smooth surface in place of measurements
fn smooth_fit(config: &Config, shipped: &Shipped, threads: usize) -> (Characterisation, Vec<ArcFit>) {
    // plan the arc
    let work = plan::characterisation(config, shipped, &[EBUFN_1.to_string()], &[DATA_ARC.to_string()]).unwrap();

    // measure a smooth surface
    let item = &work.arcs[0];
    let rows: Vec<Row> = item
        .sets
        .iter()
        .zip(&item.conditions)
        .map(|(set, condition)| {
            let scale = (1.8 / condition.supply) * (1.0 + 0.002 * (condition.temperature - 25.0));
            let delay = scale * (0.05 + 0.2 * condition.slew + 4.0 * condition.load);
            let slew = scale * (0.02 + 0.1 * condition.slew + 8.0 * condition.load);
            let values = item.arc.key.targets().iter().map(|&(edge, quantity)| {
                let value = if quantity == guts::target::Quantity::Delay { delay } else { slew };
                ((edge, quantity), value)
            });
            Row { set: *set, condition: *condition, values: Ok(values.collect()) }
        })
        .collect();
    let measured = Measured { rows: vec![rows], capacitances: BTreeMap::new() };

    // fit it
    let waveform =
        Waveform::from_header(shipped.header.driver_waveform.as_ref().unwrap(), shipped.header.time_unit_ns).unwrap();
    let fits = characterisation(config, &waveform, "test", &work, &measured, threads).unwrap();
    (work, fits)
}

/// ebufn_1's capacitances as its committed summary gives them
fn committed_capacitances() -> Capacitances {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("models").join(EBUFN_1).join("cell.json");
    let summary = guts::models::read_summary(&path).unwrap();
    BTreeMap::from([(EBUFN_1.to_string(), summary.capacitance)])
}

#[test]
fn a_whole_run_replaces_models_library_and_report_together() {
    println!("guts run's write stage on ebufn_1's data arc: a Liberty write that fails changes nothing, one that passes replaces all");
    let config = small_config();
    let shipped = Shipped::read(&config).unwrap();
    let expected = expected(&shipped.header, &shipped.process, &config).unwrap();
    let (work, fits) = smooth_fit(&config, &shipped, 2);
    let build = earlier_build("whole-run");
    let program = Path::new(env!("CARGO_BIN_EXE_guts"));
    let simulator =
        Simulator::open_with_program(&shipped.kit, &shipped.header, &shipped.process, &build, 1, program).unwrap();

    // fail the Liberty write after the fit
    let before = snapshot(&build);
    let longest = longest_index(&shipped);
    let tight = Config::parse(&DEFAULT.replace("max_points = 32", &format!("max_points = {longest}"))).unwrap();
    let staging = Staging::start(&build).unwrap();
    let error =
        guts::run::write(&tight, &expected, &shipped, &work, &fits, committed_capacitances(), &simulator, staging)
            .expect_err("tables that need more than the shipped grid must fail");
    println!("  write with liberty.max_points = {longest}: {error:#}");
    assert!(format!("{error:#}").contains(&format!("above the limit of {longest}")), "{error:#}");
    unchanged(&build, &before);

    // write the run
    let staging = Staging::start(&build).unwrap();
    guts::run::write(&config, &expected, &shipped, &work, &fits, committed_capacitances(), &simulator, staging)
        .unwrap();
    let after = snapshot(&build);

    // check the models: the data arc new, the others kept
    let committed = Path::new(env!("CARGO_MANIFEST_DIR")).join("models").join(EBUFN_1);
    let mut new = Vec::new();
    for entry in std::fs::read_dir(&committed).unwrap() {
        let name = entry.unwrap().file_name().into_string().unwrap();
        let path = PathBuf::from("models").join(EBUFN_1).join(&name);
        if after[&path] != before[&path] {
            new.push(name);
        }
    }
    new.sort();
    println!("  new model files: {new:?}");
    let mut data = vec!["cell.json".to_string()];
    data.extend(
        ["fall_delay", "fall_slew", "rise_delay", "rise_slew"].map(|target| format!("{DATA_ARC}_{target}.json")),
    );
    data.sort();
    assert_eq!(new, data, "the build's models are not the run's");

    // check the library and report
    let library = String::from_utf8(after[Path::new(LIBRARY)].clone()).unwrap();
    assert!(library.contains("library (") && library.contains(EBUFN_1), "the library is not the run's");
    let report = String::from_utf8(after[Path::new("report/fit.md")].clone()).unwrap();
    assert!(report.contains(&format!("## {EBUFN_1}")) && report.contains(DATA_ARC), "the report is not the run's");
    let misses = String::from_utf8(after[Path::new("report/misses.txt")].clone()).unwrap();
    println!("  {} edges left out", misses.lines().count());
    assert!(
        misses != "earlier misses\n" && misses.lines().all(|line| line.starts_with("sky130_fd_sc_hd__")),
        "{misses}"
    );
    assert_eq!(after[Path::new("report/check_unseen.md")], b"earlier check\n");
    assert!(!build.join("staging").exists(), "the staging folder is left behind");
    std::fs::remove_dir_all(&build).unwrap();
}

#[test]
fn a_build_that_blocks_the_staging_is_refused_before_any_simulation() {
    println!("guts run on a build whose report is a file: refused by name before a run is simulated or cached");
    // block the build's report
    let folder = folder("blocked");
    let config = folder.join("small.toml");
    std::fs::write(&config, small_text()).unwrap();
    let build = folder.join("build");
    std::fs::create_dir_all(&build).unwrap();
    std::fs::write(build.join("report"), "left behind\n").unwrap();

    // run ebufn_1's data arc
    let output = Command::new(env!("CARGO_BIN_EXE_guts"))
        .args(["run", "--cells", EBUFN_1, "--arcs", DATA_ARC, "--jobs", "1", "--config"])
        .arg(&config)
        .arg("--build")
        .arg(&build)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("  {}", stderr.lines().last().unwrap_or(""));

    // check the refusal
    assert!(!output.status.success(), "a blocked build was taken");
    assert!(stderr.contains(&build.join("report").display().to_string()), "{stderr}");
    let cached = std::fs::read_dir(build.join("cache")).map_or(0, |entries| entries.count());
    assert_eq!(cached, 0, "the refused run simulated first");
    assert!(!build.join("data").exists(), "the refused run measured first");
    assert_eq!(std::fs::read_to_string(build.join("report")).unwrap(), "left behind\n");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn the_fit_runs_on_a_pool_of_the_worker_count() {
    println!("fit pool: zero refused, work on at most its own threads, and the fit stage on as many as asked");
    // refuse zero, which rayon takes as every core
    assert!(guts::fit::pool(0).is_err());

    // Run 256 items of 2 ms on a pool of three, long enough for every thread to take some.
    let names = Mutex::new(BTreeSet::new());
    guts::fit::pool(3).unwrap().install(|| {
        use rayon::prelude::*;
        (0..256).into_par_iter().for_each(|_| {
            std::thread::sleep(std::time::Duration::from_millis(2));
            let name = std::thread::current().name().unwrap_or("").to_string();
            names.lock().unwrap().insert(name);
        })
    });
    let names = names.into_inner().unwrap();
    println!("  threads of a pool of 3: {names:?}");
    assert_eq!(names.len(), 3, "{names:?}");
    assert!(names.iter().all(|name| name.starts_with("guts-fit-")), "{names:?}");

    // fit ebufn_1's data arc on two threads while the global pool has more
    let config = small_config();
    let shipped = Shipped::read(&config).unwrap();
    println!("  global pool: {} threads", rayon::current_num_threads());
    for threads in [2, 1] {
        let (_, fits) = smooth_fit(&config, &shipped, threads);
        println!("  fit stage asked for {threads} threads: {} threads", fits[0].threads);
        assert_eq!(fits[0].threads, threads);
        assert_eq!(fits[0].models.len(), 4);
    }
}

#[test]
fn a_store_records_the_digest_of_every_model_file() {
    println!("store: each model file written or kept is recorded by its SHA-256; a kept file changed since stops it");
    let config = small_config();
    let shipped = Shipped::read(&config).unwrap();
    let (work, fits) = smooth_fit(&config, &shipped, 1);
    let expected = expected(&shipped.header, &shipped.process, &config).unwrap();
    let kit = KitCell::of(shipped.plan(EBUFN_1).unwrap());
    let committed = CellModels::open(Path::new("/nonexistent/guts-build"), &kit, &expected).unwrap();
    let capacitance = committed.summary.capacitance.clone();

    // store the fitted arc beside the committed others
    let build = folder("store");
    let plan = shipped.plan(EBUFN_1).unwrap();
    let store = || models::store(&build, "test", &expected, plan, &work, &fits, capacitance.clone());
    let summary = store().unwrap();
    let folder = build.join("models").join(EBUFN_1);
    for (name, recorded) in &summary.sha256 {
        let found: String = Sha256::digest(std::fs::read(folder.join(name)).unwrap())
            .iter()
            .map(|byte| format!("{byte:02x}"))
            .collect();
        assert_eq!(&found, recorded, "{name}");
        if !name.starts_with("A_Z_combinational") {
            assert_eq!(recorded, &committed.summary.sha256[name], "{name} is kept as committed");
        }
    }
    println!("  {} files recorded", summary.sha256.len());
    assert_eq!(summary.sha256.len(), committed.summary.sha256.len());
    assert_ne!(summary.sha256, committed.summary.sha256, "the fitted arc's files are new");

    // read every stored file
    let stored = CellModels::open(&build, &kit, &expected).unwrap();
    assert_eq!(stored.folder, build.join("models"));
    for arc in &stored.summary.arcs {
        for &(edge, quantity) in arc.target_list() {
            stored.read_model(arc, edge, quantity).unwrap();
        }
    }

    // store again over a kept file changed since
    assert!(store().is_ok(), "a second store keeps its own files");
    let kept = folder.join("TE_B_Z_three_state_enable_negative_unate_rise_delay.json");
    let text = std::fs::read_to_string(&kept).unwrap();
    std::fs::write(&kept, format!("{text} ")).unwrap();
    let error = format!("{:#}", store().unwrap_err());
    println!("  {error}");
    assert!(error.contains(&format!("model file {} has SHA-256", kept.display())), "{error}");
    std::fs::remove_dir_all(&build).unwrap();
}
