// Staged writes and the fit pool

use guts::config::{Config, DEFAULT};
use guts::fit::arc::characterisation;
use guts::measure::{Measured, Row};
use guts::plan::waveform::Waveform;
use guts::plan::{self, Shipped};
use std::collections::{BTreeMap, BTreeSet};
use std::sync::Mutex;

const EBUFN_1: &str = "sky130_fd_sc_hd__ebufn_1";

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

    // plan ebufn_1's data arc on a small sample
    let text = DEFAULT
        .replace("supplies = [1.60, 1.70, 1.80, 1.90, 1.95]", "supplies = [1.60, 1.95]")
        .replace("temperatures = [-25.0, 0.0, 25.0, 50.0, 75.0, 100.0]", "temperatures = [-25.0, 100.0]")
        .replace("supplies = [1.90, 1.95]", "supplies = [1.95]")
        .replace("temperatures = [75.0, 100.0]", "temperatures = [100.0]");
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

    // fit on two threads while the global pool has more
    println!("  global pool: {} threads", rayon::current_num_threads());
    for threads in [2, 1] {
        let fits = characterisation(&config, &waveform, "test", &work, &measured, threads).unwrap();
        println!("  fit stage asked for {threads} threads: {} threads", fits[0].threads);
        assert_eq!(fits[0].threads, threads);
        assert_eq!(fits[0].models.len(), 4);
    }
}
