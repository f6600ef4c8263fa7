// Tri-state delays against hand-built decks

use guts::condition::Condition;
use guts::kit::{self, Kit};
use guts::liberty::read;
use guts::measure::Levels;
use guts::plan::arcs::BenchKind;
use guts::plan::waveform::Waveform;
use guts::simulate::deck::{self, Attempt, DisableRun, EnableRun, Wiring};
use guts::simulate::pool::Pool;
use guts::simulate::worker::{Job, RunRequest};
use std::path::{Path, PathBuf};

const CELL: &str = "sky130_fd_sc_hd__ebufn_1";

/// One point of the shipped grid, at which the edges differ by far more than the test bound
const SLEW: f64 = 0.2823108;
const LOAD: f64 = 0.0061643630;

struct Bench {
    kit: Kit,
    waveform: Waveform,
    levels: Levels,
}

fn bench() -> Bench {
    let kit = Kit::from_env().expect("the kit must be installed");
    let (header, _) = read::read_file(&kit.liberty("tt_025C_1v80"), &[]).expect("shipped header");
    let waveform = Waveform::from_header(header.driver_waveform.as_ref().unwrap(), header.time_unit_ns).unwrap();
    Bench { kit, waveform, levels: guts::simulate::levels(&header) }
}

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("guts-second-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Values of runs through guts's own testbench and measurement
fn through_guts(name: &str, kind: BenchKind, bench: &Bench, attempts: Vec<Attempt>) -> Vec<Vec<f64>> {
    // render the testbench
    let subcircuit = kit::subcircuit(&bench.kit.spice(), CELL).unwrap();
    let wiring = Wiring {
        inputs: vec!["A".into(), "TE_B".into()],
        driven: Some("TE_B".into()),
        driven_as: "pwl",
        output: Some("Z".into()),
    };
    let deck =
        deck::render(kind, &bench.kit.model_library(), "tt", &subcircuit, &wiring, &[CELL, "TE_B", "Z"], 1.8).unwrap();

    // run it in a worker
    let pool = Pool::with_program(1, &folder(name), Path::new(env!("CARGO_BIN_EXE_guts")));
    let runs =
        attempts.into_iter().enumerate().map(|(id, attempt)| RunRequest { id, attempts: vec![attempt] }).collect();
    let mut outcomes = pool.run(vec![Job { name: name.into(), deck, runs }], name, &|_| Ok(())).unwrap();
    outcomes.sort_by_key(|outcome| outcome.id);
    outcomes
        .iter()
        .map(|outcome| outcome.values.clone().unwrap_or_else(|| panic!("{name} run failed: {:?}", outcome.error)))
        .collect()
}

/// Values that ngspice's own `meas` prints for a deck, in ns
fn through_meas(name: &str, deck: &str, names: &[&str]) -> Vec<f64> {
    // run the ngspice program
    let dir = folder(name);
    let path = dir.join(format!("{name}.sp"));
    std::fs::write(&path, deck).unwrap();
    let output = std::process::Command::new("ngspice")
        .arg("-b")
        .arg(&path)
        .current_dir(&dir)
        .output()
        .expect("ngspice must be on PATH");
    let printed = String::from_utf8_lossy(&output.stdout);

    // read each value
    names
        .iter()
        .map(|name| {
            let line = printed
                .lines()
                .find(|line| line.trim_start().starts_with(&format!("{name} ")))
                .unwrap_or_else(|| panic!("ngspice printed no {name}:\n{printed}"));
            line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse::<f64>().unwrap() * 1e9
        })
        .collect()
}

/// Head of a hand-built deck: the kit's models and cells, the supply and the cell
fn head(bench: &Bench, title: &str) -> String {
    format!(
        "* {title}\n.lib {} tt\n.include {}\n.options trtol=1 reltol=1e-5 chgtol=1e-16\n.temp 25\n\
         vdd vpwr 0 1.8\nxdut a te_b 0 0 vpwr vpwr z {CELL}\n",
        bench.kit.model_library().display(),
        bench.kit.spice().display()
    )
}

fn close(ours: f64, theirs: f64) -> bool {
    (ours - theirs).abs() <= 0.01 * theirs.abs() + 0.0005
}

#[test]
fn disable_delays_agree_with_a_hand_built_deck() {
    println!("disable: guts's testbench against a hand-built deck with meas, at 1.80 V, 25 C and slew {SLEW} ns");
    let bench = bench();
    let condition = Condition { supply: 1.8, temperature: 25.0, slew: SLEW, load: LOAD };

    // run guts's own testbench
    let run = DisableRun {
        waveform: &bench.waveform,
        levels: bench.levels,
        enable: "TE_B",
        enabled_level: false,
        criteria: &[0.05],
        turn_off: 0.3e-9,
    };
    let low = vec![("A".to_string(), false)];
    let high = vec![("A".to_string(), true)];
    let attempts = vec![run.attempt(&condition, &low, 1.0).unwrap(), run.attempt(&condition, &high, 1.0).unwrap()];
    let ours: Vec<f64> = through_guts("disable", BenchKind::Disable, &bench, attempts).concat();

    // Hand-built: Z is held at 0.9 V, TE_B rises from 0 to 1.8 V over slew / 0.6 from 1 ns, and
    // the delay ends when the current in the holding source is 5 % of its value at 1 ns.
    let ramp = SLEW / 0.6;
    let mut theirs = Vec::new();
    for (edge, data) in [("zero", 0.0), ("one", 1.8)] {
        let deck = format!(
            "{}va a 0 {data}\nvte te_b 0 pwl(0 0 1n 0 {:.6}n 1.8)\nvhold z 0 0.9\n\
             .control\nset num_threads=1\ntran 1p {:.6}n\nmeas tran start find i(vhold) at=1n\n\
             let level = 0.05 * start\nmeas tran input when v(te_b)=0.9 rise=1\n\
             meas tran released when i(vhold)=$&level cross=1 td=1n\n\
             let {edge}_delay = released - input\nprint {edge}_delay\n.endc\n.end\n",
            head(&bench, &format!("disable {edge} to Z")),
            1.0 + ramp,
            3.0 + ramp
        );
        theirs.extend(through_meas(&format!("disable_{edge}"), &deck, &[&format!("{edge}_delay")]));
    }
    println!("guts    0 to Z {:.2} ps, 1 to Z {:.2} ps", ours[0] * 1e3, ours[1] * 1e3);
    println!("meas    0 to Z {:.2} ps, 1 to Z {:.2} ps", theirs[0] * 1e3, theirs[1] * 1e3);

    // compare each edge, within 1 % or 0.5 ps
    for (ours, theirs) in ours.iter().zip(&theirs) {
        assert!(close(*ours, *theirs), "{ours} ns against {theirs} ns");
    }

    // The edges differ by far more than the bound, so a swap shows.
    assert!(!close(ours[0], theirs[1]) && !close(ours[1], theirs[0]), "the two edges are too alike to catch a swap");
}

#[test]
fn enable_delays_agree_with_a_hand_built_deck() {
    println!(
        "enable: guts's testbench against a hand-built deck with meas, at 1.80 V, 25 C, slew {SLEW} ns, {LOAD} pF"
    );
    let bench = bench();
    let condition = Condition { supply: 1.8, temperature: 25.0, slew: SLEW, load: LOAD };

    // run guts's own testbench
    let run = EnableRun {
        waveform: &bench.waveform,
        levels: bench.levels,
        enable: "TE_B",
        output: "Z",
        enabled_level: false,
        settle: (0.5e-9, 80e-9),
    };
    let rise = vec![("A".to_string(), true)];
    let fall = vec![("A".to_string(), false)];
    let attempts =
        vec![run.attempt(&condition, &rise, true, 1.0).unwrap(), run.attempt(&condition, &fall, false, 1.0).unwrap()];
    let ours: Vec<f64> = through_guts("enable", BenchKind::Enable, &bench, attempts).concat();

    // Hand-built: the driver is off with Z set to the other rail by an initial condition, and TE_B
    // falls from 1.8 V to 0 over slew / 0.6 from 1 ns.
    let ramp = SLEW / 0.6;
    let mut theirs = Vec::new();
    for (edge, data, start, direction) in [("rise", 1.8, 0.0, "rise"), ("fall", 0.0, 1.8, "fall")] {
        let deck = format!(
            "{}va a 0 {data}\nvte te_b 0 pwl(0 1.8 1n 1.8 {:.6}n 0)\ncz z 0 {LOAD}p\n.ic v(z)={start}\n\
             .control\nset num_threads=1\ntran 1p {:.6}n\nmeas tran {edge}_delay trig v(te_b) val=0.9 fall=1 \
             targ v(z) val=0.9 {direction}=1\n.endc\n.end\n",
            head(&bench, &format!("enable Z to {edge}")),
            1.0 + ramp,
            3.0 + ramp
        );
        theirs.extend(through_meas(&format!("enable_{edge}"), &deck, &[&format!("{edge}_delay")]));
    }
    println!("guts    rise {:.2} ps, fall {:.2} ps", ours[0] * 1e3, ours[2] * 1e3);
    println!("meas    rise {:.2} ps, fall {:.2} ps", theirs[0] * 1e3, theirs[1] * 1e3);

    // compare each edge's delay, within 1 % or 0.5 ps
    assert!(close(ours[0], theirs[0]), "rise {} ns against {} ns", ours[0], theirs[0]);
    assert!(close(ours[2], theirs[1]), "fall {} ns against {} ns", ours[2], theirs[1]);
    assert!(!close(ours[0], theirs[1]) && !close(ours[2], theirs[0]), "the two edges are too alike to catch a swap");
}
