// Staged writes and the fit pool

use guts::config::{Config, DEFAULT};
use guts::fit::arc::characterisation;
use guts::liberty::build::write_corners;
use guts::measure::{Measured, Row};
use guts::models::{self, CellModels};
use guts::plan::waveform::Waveform;
use guts::plan::{self, Characterisation, Shipped};
use guts::report::{self, Staging};
use guts::simulate::Simulator;
use sha2::{Digest, Sha256};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::sync::Mutex;

const EBUFN_1: &str = "sky130_fd_sc_hd__ebufn_1";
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

/// Every file under a folder with its content
fn snapshot(folder: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut files = BTreeMap::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(current) = pending.pop() {
        for entry in std::fs::read_dir(&current).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                pending.push(path);
            } else {
                files.insert(path.strip_prefix(folder).unwrap().to_path_buf(), std::fs::read(&path).unwrap());
            }
        }
    }
    files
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
    let after = snapshot(&build);
    println!("  {} files before, {} after", before.len(), after.len());
    assert_eq!(before.keys().collect::<Vec<_>>(), after.keys().collect::<Vec<_>>());
    for (path, content) in &before {
        assert!(after[path] == *content, "{} changed", path.display());
    }
    assert!(!build.join("staging").exists(), "the staging folder is left behind");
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

/// ebufn_1's A to Z arc planned on a small sample, with a smooth surface as its measured values
fn small_sample() -> (Config, Shipped, Characterisation, Measured, Waveform) {
    // plan ebufn_1's data arc on a small sample
    let text = DEFAULT
        .replace("supplies = [1.60, 1.70, 1.80, 1.90, 1.95]", "supplies = [1.60, 1.95]")
        .replace("temperatures = [-25.0, 0.0, 25.0, 50.0, 75.0, 100.0]", "temperatures = [-25.0, 100.0]")
        .replace("supplies = [1.90, 1.95]", "supplies = [1.95]")
        .replace("temperatures = [75.0, 100.0]", "temperatures = [100.0]")
        .replace("supplies = [1.60, 1.80, 1.95]", "supplies = [1.60, 1.95]")
        .replace("temperatures = [-25.0, 25.0, 100.0]", "temperatures = [-25.0, 100.0]");
    let config = Config::parse(&text).unwrap();
    let shipped = Shipped::read(&config).unwrap();
    let arc = "A_Z_combinational_positive_unate";
    let work = plan::characterisation(&config, &shipped, &[EBUFN_1.to_string()], &[arc.to_string()]).unwrap();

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
    let waveform =
        Waveform::from_header(shipped.header.driver_waveform.as_ref().unwrap(), shipped.header.time_unit_ns).unwrap();
    (config, shipped, work, measured, waveform)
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
    let (config, _, work, measured, waveform) = small_sample();
    println!("  global pool: {} threads", rayon::current_num_threads());
    for threads in [2, 1] {
        let fits = characterisation(&config, &waveform, "test", &work, &measured, threads).unwrap();
        println!("  fit stage asked for {threads} threads: {} threads", fits[0].threads);
        assert_eq!(fits[0].threads, threads);
        assert_eq!(fits[0].models.len(), 4);
    }
}

#[test]
fn a_store_records_the_digest_of_every_model_file() {
    println!("store: each model file written or kept is recorded by its SHA-256; a kept file changed since stops it");
    let (config, shipped, work, measured, waveform) = small_sample();
    let fits = characterisation(&config, &waveform, "test", &work, &measured, 1).unwrap();
    let expected =
        guts::liberty::build::expected(&shipped.header, &shipped.process, &config.disable.criteria()).unwrap();
    let committed = CellModels::open(Path::new("/nonexistent/guts-build"), EBUFN_1, &expected).unwrap();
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
    let stored = CellModels::open(&build, EBUFN_1, &expected).unwrap();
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
