// Side states and failed runs

use guts::condition::Condition;
use guts::liberty::{TimingSense, TimingType};
use guts::measure::{arc_values, characterisation, slowest, Answer};
use guts::plan::arcs::{Arc, ArcKey, BenchKind, States};
use guts::plan::sample::Set;
use guts::target::{Edge, Quantity};

fn mux_arc() -> Arc {
    Arc {
        key: ArcKey {
            related: "A0".into(),
            output: "X".into(),
            timing_type: TimingType::Combinational,
            sense: TimingSense::PositiveUnate,
        },
        bench: BenchKind::Arc,
        when: None,
        states: vec![States::Data(Vec::new()), States::Data(Vec::new())],
        output_follows: true,
        enabled_level: None,
        criteria: Default::default(),
        slews: vec![0.01, 1.5],
        loads: vec![0.0005, 0.5],
    }
}

#[test]
fn slowest_state_in_either_order() {
    println!("slowest side state: largest delay and largest slew, in either order");
    // Rise delay, rise slew, fall delay and fall slew of two states.
    let first: Answer = Ok(vec![0.20, 0.05, 0.30, 0.04]);
    let second: Answer = Ok(vec![0.25, 0.04, 0.28, 0.06]);
    for answers in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
        let kept = slowest(&mux_arc(), &answers).unwrap();
        assert_eq!(kept[&(Edge::Rise, Quantity::Delay)], 0.25);
        assert_eq!(kept[&(Edge::Rise, Quantity::Slew)], 0.05);
        assert_eq!(kept[&(Edge::Fall, Quantity::Delay)], 0.30);
        assert_eq!(kept[&(Edge::Fall, Quantity::Slew)], 0.06);
    }

    // refuse failures and short rows
    assert!(slowest(&mux_arc(), &[first.clone(), Err("no crossing".into())]).is_err());
    assert!(slowest(&mux_arc(), &[Ok(vec![0.1, 0.2])]).is_err());
    assert!(slowest(&mux_arc(), &[]).is_err());

    // refuse a partial condition
    assert!(arc_values(&mux_arc(), &[first.clone(), second.clone(), first.clone()]).is_err());
    assert_eq!(arc_values(&mux_arc(), &[first.clone(), second.clone(), second, first]).unwrap().len(), 2);
}

#[test]
fn a_failed_run_stops_the_run_and_names_the_condition() {
    println!("one failed run: the run stops, lists it and removes an earlier Liberty");
    use guts::config::Settle;
    use guts::plan::{ArcWork, Characterisation, Netlist, Testbench};
    let build = std::env::temp_dir().join(format!("guts-measure-failed-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&build);
    std::fs::create_dir_all(build.join("liberty")).unwrap();
    std::fs::write(build.join("liberty").join("guts__tt.lib"), "earlier").unwrap();
    let arc = mux_arc();
    let conditions = vec![
        Condition { supply: 1.8, temperature: 25.0, slew: 0.1, load: 0.01 },
        Condition { supply: 1.6, temperature: 100.0, slew: 0.5, load: 0.02 },
    ];
    let settle = Settle { fixed_ns: 0.5, per_pf_ns: 10.0, turn_off_ns: 0.3 };
    let testbench = Testbench::Arc {
        cell: "mux".into(),
        inputs: vec!["A0".into()],
        arc: arc.clone(),
        netlist: Netlist::Working,
        conditions: conditions.clone(),
        settle,
    };
    let work = Characterisation {
        cells: vec!["mux".into()],
        only: Vec::new(),
        arcs: vec![ArcWork { cell: "mux".into(), arc, sets: vec![Set::Grid, Set::Drawn], conditions }],
        capacitances: Vec::new(),
        testbenches: vec![testbench],
    };
    let good: Answer = Ok(vec![0.20, 0.05, 0.30, 0.04]);
    let answers = vec![vec![good.clone(), good.clone(), good.clone(), Err("the worker ended (signal: 9)".into())]];
    let error = format!("{:#}", characterisation(&work, &answers, &build, "generated").unwrap_err());
    assert!(error.contains("1 runs failed"), "{error}");
    let listed = std::fs::read_to_string(build.join("report").join("failed.txt")).unwrap();
    assert!(listed.contains("supply 1.6 V") && listed.contains("signal: 9"), "{listed}");
    assert!(!build.join("liberty").exists());

    // every run answered: nothing is refused
    let answers = vec![vec![good.clone(), good.clone(), good.clone(), good]];
    assert_eq!(characterisation(&work, &answers, &build, "generated").unwrap().rows[0].len(), 2);

    println!("every run answered: the list of the earlier failed run is gone");
    assert!(!build.join("report").join("failed.txt").exists());
    std::fs::remove_dir_all(&build).unwrap();
}
