// Simulation engine tests

use guts::condition::Condition;
use guts::kit::{self, Kit};
use guts::liberty::read;
use guts::measure::{Levels, Measure};
use guts::plan::arcs::BenchKind;
use guts::plan::waveform::Waveform;
use guts::simulate::deck::{self, ArcRun, Attempt, Wiring};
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

    // run the ngspice program
    let dir = folder("meas");
    let path = dir.join("meas.sp");
    std::fs::write(&path, text).unwrap();
    let output = std::process::Command::new("ngspice")
        .arg("-b")
        .arg(&path)
        .current_dir(&dir)
        .output()
        .expect("ngspice must be on PATH");

    // read its measured values
    let printed = String::from_utf8_lossy(&output.stdout);
    let read = |name: &str| -> f64 {
        let line = printed
            .lines()
            .find(|line| line.trim_start().starts_with(name))
            .unwrap_or_else(|| panic!("ngspice printed no {name}:\n{printed}"));
        line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse::<f64>().unwrap() * 1e9
    };
    let theirs = [read("rise_delay"), read("rise_slew"), read("fall_delay"), read("fall_slew")];
    println!("guts   {ours:?}\nngspice {theirs:?}");

    // compare with guts
    assert_eq!(edges.len(), 2);
    for (left, right) in ours.iter().zip(theirs) {
        assert!(close(*left, right, 0.005), "{left} ns against {right} ns");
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
