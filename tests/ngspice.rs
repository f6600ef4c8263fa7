// Simulation engine tests

use guts::condition::Condition;
use guts::kit::{self, Kit};
use guts::liberty::read;
use guts::measure::{Levels, Measure};
use guts::plan::arcs::BenchKind;
use guts::plan::waveform::Waveform;
use guts::simulate::deck::{self, ArcRun, Attempt, DisableRun, EnableRun, Wiring};
use guts::simulate::pool::Pool;
use guts::simulate::worker::{Job, Outcome, RunRequest};
use std::path::{Path, PathBuf};

const CELL: &str = "sky130_fd_sc_hd__ebufn_1";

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
    let folder = std::env::temp_dir().join(format!("guts-test-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn pool(name: &str) -> Pool {
    Pool::with_program(1, &folder(name), Path::new(env!("CARGO_BIN_EXE_guts")))
}

fn arc_deck(bench: &Bench) -> String {
    let subcircuit = kit::subcircuit(&bench.kit.spice(), CELL).unwrap();
    let wiring = Wiring {
        inputs: vec!["A".into(), "TE_B".into()],
        driven: Some("A".into()),
        driven_as: "pwl",
        output: Some("Z".into()),
    };
    deck::render(BenchKind::Arc, &bench.kit.model_library(), "tt", &subcircuit, &wiring, &[CELL, "A", "Z"], 1.8)
        .unwrap()
}

fn arc_run(bench: &Bench) -> ArcRun<'_> {
    ArcRun {
        waveform: &bench.waveform,
        levels: bench.levels,
        related: "A",
        output: "Z",
        output_follows: true,
        settle: (0.5e-9, 80e-9),
    }
}

fn side() -> Vec<(String, bool)> {
    vec![("TE_B".to_string(), false)]
}

fn values(outcome: &Outcome) -> &[f64] {
    outcome.values.as_deref().unwrap_or_else(|| panic!("run {} failed: {:?}", outcome.id, outcome.error))
}

fn close(left: f64, right: f64, relative: f64) -> bool {
    (left - right).abs() <= relative * right.abs()
}

/// The deck with one run's alters written into its lines, for a fresh load
fn fresh_deck(deck: &str, attempt: &Attempt, condition: &Condition) -> String {
    // take the run's input points
    let pwl = attempt.commands.iter().find(|command| command.starts_with("alter @v_a[pwl]")).unwrap();
    let points = pwl.split('[').nth(2).unwrap().trim_end_matches(']').trim();

    // inline the run's alters
    let mut lines = Vec::new();
    for line in deck.lines() {
        let line = if line.starts_with("vsupply ") {
            format!("vsupply vpwr 0 {}", condition.supply)
        } else if line.starts_with("v_a ") {
            format!("v_a a 0 pwl({points})")
        } else if line.starts_with("cload ") {
            format!("cload z 0 {:e}", condition.load * 1e-12)
        } else if line == ".end" {
            format!(".temp {}\n.end", condition.temperature)
        } else {
            line.to_string()
        };
        lines.push(line);
    }
    lines.join("\n")
}

#[test]
fn alter_in_a_running_session_equals_a_fresh_deck() {
    println!("alter in a running session against a freshly loaded deck, within 0.5 %");
    let bench = bench();
    let deck = arc_deck(&bench);
    let run = arc_run(&bench);

    // pick two points
    let first = Condition { supply: 1.8, temperature: 25.0, slew: 0.05, load: 0.005 };
    let point = Condition { supply: 1.72, temperature: 61.0, slew: 0.31, load: 0.021 };
    let attempt = run.attempt(&point, &side(), 1.0).unwrap();

    // run it after another point
    let altered = Job {
        name: "altered".into(),
        deck: deck.clone(),
        runs: vec![
            RunRequest { id: 0, attempts: vec![run.attempt(&first, &side(), 1.0).unwrap()] },
            RunRequest { id: 1, attempts: vec![attempt.clone()] },
        ],
    };

    // load the second fresh
    let fresh = Job {
        name: "fresh".into(),
        deck: fresh_deck(&deck, &attempt, &point),
        runs: vec![RunRequest {
            id: 2,
            attempts: vec![Attempt {
                commands: Vec::new(),
                analysis: attempt.analysis.clone(),
                measure: attempt.measure.clone(),
                statements: Vec::new(),
            }],
        }],
    };

    // compare the two
    let outcomes = pool("alter").run(vec![altered, fresh], "alter", &|_| Ok(())).unwrap();
    let (through_alter, loaded) = (values(&outcomes[1]), values(&outcomes[2]));
    println!("altered {through_alter:?}\nfresh   {loaded:?}");
    for (left, right) in through_alter.iter().zip(loaded) {
        assert!(close(*left, *right, 0.005), "{left} against {right}");
    }
}

#[test]
fn delay_agrees_with_ngspice_measure_statements() {
    println!("measured delay against ngspice's own .meas on the same deck");
    let bench = bench();
    let deck = arc_deck(&bench);
    let point = Condition { supply: 1.8, temperature: 25.0, slew: 0.1224745, load: 0.0142406 };
    let attempt = arc_run(&bench).attempt(&point, &side(), 1.0).unwrap();

    // run it through guts
    let outcomes = pool("measure")
        .run(
            vec![Job {
                name: "measure".into(),
                deck: deck.clone(),
                runs: vec![RunRequest { id: 0, attempts: vec![attempt.clone()] }],
            }],
            "measure",
            &|_| Ok(()),
        )
        .unwrap();
    let ours = values(&outcomes[0]);

    // run it again under .meas
    let Some(Measure::Edges { edges, .. }) = &attempt.measure else { panic!("edge measurement") };
    let fresh = fresh_deck(&deck, &attempt, &point);
    let control = format!(
        ".control\nset num_threads=1\n{}\nmeas tran rise_delay trig v(a) val=0.9 rise=1 targ v(z) val=0.9 rise=1\n\
         meas tran fall_delay trig v(a) val=0.9 fall=1 targ v(z) val=0.9 fall=1\n\
         meas tran rise_slew trig v(z) val=0.36 rise=1 targ v(z) val=1.44 rise=1\n\
         meas tran fall_slew trig v(z) val=1.44 fall=1 targ v(z) val=0.36 fall=1\n.endc\n.end",
        attempt.analysis
    );
    let text = fresh.replace("\n.end", &format!("\n{control}"));

    // run the ngspice program and read its values
    let theirs = through_meas("meas", &text, &["rise_delay", "rise_slew", "fall_delay", "fall_slew"]);
    println!("guts   {ours:?}\nngspice {theirs:?}");

    // compare with guts
    assert_eq!(edges.len(), 2);
    for (left, right) in ours.iter().zip(&theirs) {
        assert!(close(*left, *right, 0.005), "{left} ns against {right} ns");
    }

    // Rise and fall differ by more than the test bound, which makes a swapped edge show.
    assert!(!close(ours[0], ours[2], 0.05), "rise and fall delays are too alike to catch a swap");
}

#[test]
fn step_agrees_with_one_picosecond() {
    println!("time step against a 1 ps step on the same runs, within 0.2 %");
    let bench = bench();
    let deck = arc_deck(&bench);
    let run = arc_run(&bench);
    // pick four corner points
    let points = [
        Condition { supply: 1.95, temperature: -25.0, slew: 0.01, load: 0.0005 },
        Condition { supply: 1.6, temperature: 100.0, slew: 1.5, load: 0.0005 },
        Condition { supply: 1.6, temperature: -25.0, slew: 1.5, load: 0.0759987 },
        Condition { supply: 1.95, temperature: 100.0, slew: 0.0231, load: 0.0759987 },
    ];

    // run each at both steps
    let mut coarse = Vec::new();
    let mut fine = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let attempt = run.attempt(point, &side(), 1.0).unwrap();
        let stop = attempt.analysis.split_whitespace().nth(2).unwrap().to_string();
        let one = Attempt { analysis: format!("tran 1e-12 {stop} 0 1e-12"), ..attempt.clone() };
        coarse.push(RunRequest { id: index, attempts: vec![attempt] });
        fine.push(RunRequest { id: points.len() + index, attempts: vec![one] });
    }
    let outcomes = pool("step")
        .run(
            vec![
                Job { name: "coarse".into(), deck: deck.clone(), runs: coarse },
                Job { name: "fine".into(), deck, runs: fine },
            ],
            "step",
            &|_| Ok(()),
        )
        .unwrap();

    // compare each pair
    for index in 0..points.len() {
        let (step, reference) = (values(&outcomes[index]), values(&outcomes[points.len() + index]));
        println!("{:?}\n  step {step:?}\n  1 ps {reference:?}", points[index]);
        for (left, right) in step.iter().zip(reference) {
            assert!(close(*left, *right, 0.002), "{left} against {right} at {:?}", points[index]);
        }
    }
}

#[test]
fn ended_and_crashed_workers_are_replaced() {
    println!("a worker that ngspice ends, and one that crashes, are replaced; their runs fail");
    let bench = bench();
    let deck = arc_deck(&bench);
    let run = arc_run(&bench);
    let point = Condition { supply: 1.8, temperature: 25.0, slew: 0.05, load: 0.005 };
    let good = run.attempt(&point, &side(), 1.0).unwrap();

    // make a run that quits
    let ends = Attempt { commands: vec!["quit".into()], ..good.clone() };

    // Kill the worker from a script that finds it among its ancestors, because ngspice expands $
    // names itself.
    let dir = folder("crash-script");
    let script = dir.join("crash.sh");
    std::fs::write(
        &script,
        "#!/bin/sh\npid=$$\nwhile [ \"$pid\" -gt 1 ]; do\n  pid=$(ps -o ppid= -p \"$pid\" | tr -d ' ')\n  \
         if [ \"$(ps -o comm= -p \"$pid\")\" = guts ]; then kill -9 \"$pid\"; exit 0; fi\ndone\nexit 1\n",
    )
    .unwrap();
    let crashes = Attempt { commands: vec![format!("shell sh {}", script.display())], ..good.clone() };

    // run good, ending, crashing, good
    let runs = vec![
        RunRequest { id: 0, attempts: vec![good.clone()] },
        RunRequest { id: 1, attempts: vec![ends] },
        RunRequest { id: 2, attempts: vec![crashes] },
        RunRequest { id: 3, attempts: vec![good] },
    ];
    let outcomes = pool("crash").run(vec![Job { name: "crash".into(), deck, runs }], "crash", &|_| Ok(())).unwrap();

    // report and check each run
    for outcome in &outcomes {
        println!("run {}: {:?} {:?}", outcome.id, outcome.values.is_some(), outcome.error);
    }
    assert!(outcomes[0].values.is_some());
    assert!(outcomes[1].values.is_none() && outcomes[1].error.is_some());
    assert!(outcomes[2].values.is_none() && outcomes[2].error.as_deref().unwrap().contains("signal: 9"));
    assert_eq!(outcomes[3].values.as_deref().map(|v| v.len()), Some(4));
}

#[test]
fn unsettled_runs_are_repeated_with_doubled_times_at_most_three_times() {
    println!("retries: a short first attempt settles on a later one, a dead output fails after four");
    let bench = bench();
    let deck = arc_deck(&bench);
    let point = Condition { supply: 1.8, temperature: 25.0, slew: 0.05, load: 0.005 };
    // set two settle times
    let short = ArcRun { settle: (0.05e-9, 0.0), ..arc_run(&bench) };
    let long = ArcRun { settle: (3e-9, 0.0), ..arc_run(&bench) };
    let attempts = |run: &ArcRun, side: &Vec<(String, bool)>| -> Vec<Attempt> {
        (0..4).map(|retry| run.attempt(&point, side, f64::from(1u32 << retry)).unwrap()).collect()
    };

    // switch the driver off
    let off = vec![("TE_B".to_string(), true)];
    let runs = vec![
        RunRequest { id: 0, attempts: attempts(&short, &side()) },
        RunRequest { id: 1, attempts: attempts(&long, &side()) },
        RunRequest { id: 2, attempts: attempts(&long, &off) },
    ];

    // run and report
    let outcomes = pool("retry").run(vec![Job { name: "retry".into(), deck, runs }], "retry", &|_| Ok(())).unwrap();
    for outcome in &outcomes {
        println!(
            "run {}: attempts {} values {:?} error {:?}",
            outcome.id, outcome.attempts_used, outcome.values, outcome.error
        );
    }

    // check retries and failure
    assert!(outcomes[0].attempts_used > 1, "the first attempt of 0.05 ns must be too short");
    for (left, right) in values(&outcomes[0]).iter().zip(values(&outcomes[1])) {
        assert!(close(*left, *right, 0.005), "{left} against {right}");
    }
    assert!(outcomes[2].values.is_none());
    assert_eq!(outcomes[2].attempts_used, 4);
}

// tri-state delays against hand-built decks

/// One point of the shipped grid, at which the edges differ by far more than the test bound
const SLEW: f64 = 0.2823108;
const LOAD: f64 = 0.0061643630;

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

fn close_enough(ours: f64, theirs: f64) -> bool {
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
        criteria: &[guts::criterion::Criterion::Current(0.05)],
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
        assert!(close_enough(*ours, *theirs), "{ours} ns against {theirs} ns");
    }

    // The edges differ by far more than the bound, so a swap shows.
    assert!(
        !close_enough(ours[0], theirs[1]) && !close_enough(ours[1], theirs[0]),
        "the two edges are too alike to catch a swap"
    );
}

#[test]
fn charge_criterion_agrees_with_ngspice_integ() {
    println!("disable by charge: guts's measurement against ngspice's integ and meas, at 1.80 V, 25 C, slew {SLEW} ns");
    let bench = bench();
    let condition = Condition { supply: 1.8, temperature: 25.0, slew: SLEW, load: LOAD };
    let (share, window) = (0.5, 2.5);

    // run guts's own testbench, counting the charge from the input's 50 % point and from its start
    let run = DisableRun {
        waveform: &bench.waveform,
        levels: bench.levels,
        enable: "TE_B",
        enabled_level: false,
        criteria: &[
            guts::criterion::Criterion::Charge { charge: share, window_ns: window },
            guts::criterion::Criterion::StartCharge { start_charge: share, window_ns: window },
        ],
        turn_off: 0.3e-9,
    };
    let low = vec![("A".to_string(), false)];
    let high = vec![("A".to_string(), true)];
    let attempts = vec![run.attempt(&condition, &low, 1.0).unwrap(), run.attempt(&condition, &high, 1.0).unwrap()];
    let ours: Vec<f64> = through_guts("charge", BenchKind::Disable, &bench, attempts).concat();

    // Hand-built: the straight ramp starts at 1 ns and crosses 50 % halfway, and ngspice integrates
    // the current above its value at each window's end and finds where that charge reaches its share.
    let ramp = SLEW / 0.6;
    let middle = 1.0 + 0.5 * ramp;
    let end = middle + window;
    let start_end = 1.0 + window;
    let mut theirs = Vec::new();
    for (edge, data) in [("zero", 0.0), ("one", 1.8)] {
        let deck = format!(
            "{}va a 0 {data}\nvte te_b 0 pwl(0 0 1n 0 {:.6}n 1.8)\nvhold z 0 0.9\n\
             .control\nset num_threads=1\ntran 1p {:.6}n\n\
             meas tran input when v(te_b)=0.9 rise=1\nmeas tran settled find i(vhold) at={end:.6}n\n\
             let excess = i(vhold) - settled\nlet charge = integ(excess)\n\
             meas tran first find charge at={middle:.6}n\nmeas tran last find charge at={end:.6}n\n\
             let part = (charge - first) / (last - first)\n\
             meas tran released when part={share} rise=1 td={middle:.6}n\n\
             let {edge}_delay = released - input\nprint {edge}_delay\n\
             meas tran start_settled find i(vhold) at={start_end:.6}n\n\
             let start_charge = integ(i(vhold) - start_settled)\n\
             meas tran start_first find start_charge at=1n\nmeas tran start_last find start_charge at={start_end:.6}n\n\
             let start_part = (start_charge - start_first) / (start_last - start_first)\n\
             meas tran start_released when start_part={share} rise=1 td=1n\n\
             let {edge}_start_delay = start_released - input\nprint {edge}_start_delay\n.endc\n.end\n",
            head(&bench, &format!("disable {edge} to Z by charge")),
            1.0 + ramp,
            end + 0.5
        );
        let names = [format!("{edge}_delay"), format!("{edge}_start_delay")];
        theirs.extend(through_meas(&format!("charge_{edge}"), &deck, &[&names[0], &names[1]]));
    }
    for (index, origin) in ["50 %", "0 %"].iter().enumerate() {
        println!("from the input's {origin} point");
        println!("  guts    0 to Z {:.2} ps, 1 to Z {:.2} ps", ours[index] * 1e3, ours[2 + index] * 1e3);
        println!("  integ   0 to Z {:.2} ps, 1 to Z {:.2} ps", theirs[index] * 1e3, theirs[2 + index] * 1e3);
    }

    // compare each edge and origin, within 1 % or 0.5 ps
    for (ours, theirs) in ours.iter().zip(&theirs) {
        assert!(close_enough(*ours, *theirs), "{ours} ns against {theirs} ns");
    }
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
    assert!(close_enough(ours[0], theirs[0]), "rise {} ns against {} ns", ours[0], theirs[0]);
    assert!(close_enough(ours[2], theirs[1]), "fall {} ns against {} ns", ours[2], theirs[1]);
    assert!(
        !close_enough(ours[0], theirs[1]) && !close_enough(ours[2], theirs[0]),
        "the two edges are too alike to catch a swap"
    );
}

#[test]
fn disable_runs_take_the_ten_picosecond_step() {
    println!("disable runs: the time step is capped at 10 ps, the data arcs at 20 ps");
    let bench = bench();
    let criteria = [guts::criterion::Criterion::Current(0.02)];
    let run = DisableRun {
        waveform: &bench.waveform,
        levels: bench.levels,
        enable: "TE_B",
        enabled_level: false,
        criteria: &criteria,
        turn_off: 0.3e-9,
    };
    let condition = Condition { supply: 1.8, temperature: 100.0, slew: 0.0693, load: 0.0 };
    let attempt = run.attempt(&condition, &vec![("A".to_string(), false)], 1.0).unwrap();
    let words: Vec<&str> = attempt.analysis.split_whitespace().collect();
    assert_eq!(words[0], "tran");
    assert_eq!(words[1].parse::<f64>().unwrap(), 10e-12, "{}", attempt.analysis);
    assert_eq!(words[4].parse::<f64>().unwrap(), 10e-12, "{}", attempt.analysis);
    assert_eq!(deck::DISABLE_MAX_STEP, 10e-12);
    let arc = arc_run(&bench).attempt(&condition, &side(), 1.0).unwrap();
    assert_eq!(arc.analysis.split_whitespace().nth(4).unwrap().parse::<f64>().unwrap(), 20e-12);
}

/// Disable delays of ebufn_1, ebufn_8 and einvp_2 at the 10 ps cap of the disable runs against a 1 ps
/// step. Every kept candidate must agree within the step rule (0.2 % or 0.08 ps, whichever is
/// larger), and the 1 % and 2 % shares of the current, which the candidates leave out for it, must
/// miss it.
#[test]
fn disable_runs_at_the_ten_picosecond_cap_meet_the_step_rule() {
    use guts::criterion::Criterion;
    println!("disable delays at the 10 ps cap against a 1 ps step, by group of criteria");
    let bench = bench();

    // take the candidates in groups
    let groups: [(&str, Vec<Criterion>); 4] = [
        ("current 1 % and 2 %", vec![Criterion::Current(0.01), Criterion::Current(0.02)]),
        ("current 3 % to 50 %", [0.03, 0.05, 0.07, 0.1, 0.5].iter().map(|&share| Criterion::Current(share)).collect()),
        ("charge", [0.1, 0.5, 0.9].iter().map(|&share| Criterion::Charge { charge: share, window_ns: 2.5 }).collect()),
        (
            "start charge",
            [0.1, 0.5, 0.9]
                .iter()
                .map(|&share| Criterion::StartCharge { start_charge: share, window_ns: 2.5 })
                .collect(),
        ),
    ];
    let candidates: Vec<Criterion> = groups.iter().flat_map(|(_, group)| group.clone()).collect();

    // pick points past the trend, slow slews and a cold, low supply
    let point = |supply: f64, temperature: f64, slew: f64| Condition { supply, temperature, slew, load: 0.0 };
    let points = [
        ("sky130_fd_sc_hd__ebufn_1", "TE_B", false, 0.3e-9, point(1.8, 100.0, 0.0693)),
        ("sky130_fd_sc_hd__ebufn_1", "TE_B", false, 0.3e-9, point(1.6, -25.0, 1.5)),
        ("sky130_fd_sc_hd__ebufn_1", "TE_B", false, 0.3e-9, point(1.6, -25.0, 0.1093)),
        ("sky130_fd_sc_hd__ebufn_1", "TE_B", false, 0.3e-9, point(1.95, -25.0, 1.0659)),
        ("sky130_fd_sc_hd__ebufn_8", "TE_B", false, 0.15e-9, point(1.6, -25.0, 0.0492)),
        ("sky130_fd_sc_hd__einvp_2", "TE", true, 0.3e-9, point(1.7, 75.0, 0.035)),
        ("sky130_fd_sc_hd__einvp_2", "TE", true, 0.3e-9, point(1.6, -25.0, 0.6)),
    ];
    let caps = [guts::simulate::deck::DISABLE_MAX_STEP, 1e-12];

    // run every point and data state at every cap
    let mut jobs = Vec::new();
    let mut places = Vec::new();
    for (number, (cell, enable, enabled_level, turn_off, condition)) in points.iter().enumerate() {
        let subcircuit = kit::subcircuit(&bench.kit.spice(), cell).unwrap();
        let wiring = Wiring {
            inputs: vec!["A".into(), enable.to_string()],
            driven: Some(enable.to_string()),
            driven_as: "pwl",
            output: Some("Z".into()),
        };
        let model_library = bench.kit.model_library();
        let deck =
            deck::render(BenchKind::Disable, &model_library, "tt", &subcircuit, &wiring, &[cell, enable, "Z"], 1.8)
                .unwrap();
        let run = DisableRun {
            waveform: &bench.waveform,
            levels: bench.levels,
            enable,
            enabled_level: *enabled_level,
            criteria: &candidates,
            turn_off: *turn_off,
        };
        let mut runs = Vec::new();
        for data in [false, true] {
            let attempt = run.attempt(condition, &vec![("A".to_string(), data)], 1.0).unwrap();
            let stop = attempt.analysis.split_whitespace().nth(2).unwrap().to_string();
            for cap in caps {
                let analysis = format!("tran {cap:e} {stop} 0 {cap:e}");
                runs.push(RunRequest { id: places.len(), attempts: vec![Attempt { analysis, ..attempt.clone() }] });
                places.push((number, data, cap));
            }
        }
        jobs.push(Job { name: format!("survey_{number}"), deck, runs });
    }
    let pool = Pool::with_program(1, &folder("survey"), Path::new(env!("CARGO_BIN_EXE_guts")));
    let mut outcomes = pool.run(jobs, "survey", &|_| Ok(())).unwrap();
    outcomes.sort_by_key(|outcome| outcome.id);

    // compare each cap with the 1 ps step
    println!(
        "| cap (ps) | worker s a run | {} |",
        groups.iter().map(|(name, _)| *name).collect::<Vec<_>>().join(" | ")
    );
    for cap in &caps[..caps.len() - 1] {
        let mut worst = vec![(0.0f64, 0.0f64, String::new()); groups.len()];
        let mut rule = vec![(0.0f64, 0.0f64, String::new()); groups.len()];
        let mut seconds = Vec::new();
        for (index, &(number, data, at)) in places.iter().enumerate() {
            if at != *cap {
                continue;
            }
            let position = caps.iter().position(|known| known == cap).unwrap();
            let reference = values(&outcomes[index - position + caps.len() - 1]);
            let measured = values(&outcomes[index]);
            seconds.push(outcomes[index].seconds);
            let mut offset = 0;
            for (group, (_, members)) in groups.iter().enumerate() {
                for k in offset..offset + members.len() {
                    let error = (measured[k] - reference[k]) * 1e3;
                    let share = error.abs() / (reference[k] * 1e3).abs() * 100.0;
                    let ratio = error.abs() / (0.002 * (reference[k] * 1e3).abs()).max(0.08);
                    // An inverter drives Z high from A low.
                    let high = data != points[number].0.contains("einv");
                    let edge = if high { "1 to Z" } else { "0 to Z" };
                    let place = format!("{} {edge} {}", points[number].0, candidates[k]);
                    if share > worst[group].0 {
                        worst[group] = (share, error, place.clone());
                    }
                    if ratio > rule[group].0 {
                        rule[group] = (ratio, error, place);
                    }
                }
                offset += members.len();
            }
        }
        let mean = seconds.iter().sum::<f64>() / seconds.len() as f64;
        let cells: Vec<String> =
            worst.iter().map(|(share, error, place)| format!("{share:.2} % ({error:+.2} ps, {place})")).collect();
        println!("| {} | {mean:.3} | {} |", cap * 1e12, cells.join(" | "));
        let cells: Vec<String> = rule
            .iter()
            .map(|(ratio, error, place)| format!("{ratio:.2} of the rule ({error:+.3} ps, {place})"))
            .collect();
        println!("| {} rule | | {} |", cap * 1e12, cells.join(" | "));

        // judge the groups
        assert!(rule[0].0 > 1.0, "the 1 % and 2 % shares meet the step rule, so leaving them out has no reason");
        for (group, (name, _)) in groups.iter().enumerate().skip(1) {
            assert!(rule[group].0 <= 1.0, "{name} misses the step rule at {} ps: {:?}", cap * 1e12, rule[group]);
        }
    }
    let reference: Vec<f64> = places
        .iter()
        .enumerate()
        .filter(|(_, place)| place.2 == 1e-12)
        .map(|(index, _)| outcomes[index].seconds)
        .collect();
    println!("| 1 | {:.3} | reference |", reference.iter().sum::<f64>() / reference.len() as f64);
}

#[test]
fn charge_of_a_capacitor_with_a_leaking_resistor_matches_the_hand_value() {
    println!("capacitance: 2 fF with 1 Gohm to ground through the capacitance testbench, each ramp its own run");
    let bench = bench();

    // render a plain capacitor and resistor
    let subcircuit = kit::Subcircuit {
        name: "plain_rc".into(),
        ports: vec!["A".into(), "VGND".into(), "VPWR".into()],
        text: ".subckt plain_rc A VGND VPWR\nc1 A VGND 2f\nr1 A VGND 1g\n.ends".into(),
    };
    let wiring = Wiring { inputs: vec!["A".into()], driven: Some("A".into()), driven_as: "pwl", output: None };
    let deck = deck::render(
        BenchKind::Capacitance,
        &bench.kit.model_library(),
        "tt",
        &subcircuit,
        &wiring,
        &["plain_rc", "A"],
        1.8,
    )
    .unwrap();

    // run both ramps over windows of 1 ns to 10 ms
    let windows: Vec<f64> = (0..8).map(|power| 1e-9 * 10f64.powi(power)).collect();
    let slew = 0.1224745;
    let run = deck::ChargeRun { waveform: &bench.waveform, pin: "A", slew, windows: &windows };
    let attempts = [true, false].iter().map(|&rises| run.attempt(1.8, 25.0, &Vec::new(), rises).unwrap());
    let runs = attempts.enumerate().map(|(id, attempt)| RunRequest { id, attempts: vec![attempt] }).collect();
    let mut outcomes =
        pool("charge").run(vec![Job { name: "charge".into(), deck, runs }], "charge", &|_| Ok(())).unwrap();
    outcomes.sort_by_key(|outcome| outcome.id);

    // The resistor's 1.8 nA at the end level, 18 pC over 10 ms, is subtracted. On the rising ramp
    // the resistor draws less than that until the ramp ends, and on the falling ramp it takes part
    // of the capacitor's charge before the source does. Either way the reading is C less the
    // integral of the ramp's unswung share over the time, over R, which is 0.005 % of C here.
    // Backward Euler steps read the resistor's current at each step's end, which a larger
    // current would misstate by half a step of its change.
    let shape = bench.waveform.edge(slew).unwrap();
    let unswung: f64 = shape.windows(2).map(|pair| 0.5 * (2.0 - pair[0].1 - pair[1].1) * (pair[1].0 - pair[0].0)).sum();
    let expected = [2e-15 - unswung / 1e9; 2];
    for ((outcome, expected), ramp) in outcomes.iter().zip(expected).zip(["rising", "falling"]) {
        let values = values(outcome);
        let reading = values[0] * 1e-12;
        println!(
            "  {ramp}: {:.6} fF settled at {} ns, hand value {:.6} fF",
            reading * 1e15,
            values[1],
            expected * 1e15
        );
        assert!(close(reading, expected, 1e-4), "{ramp}: {reading} F against {expected} F");
        assert_eq!(values[1], 10.0, "{ramp}: a plain capacitor settles at the second window");
    }
}
