// Arc plan tests

use guts::config::Config;
use guts::kit::Kit;
use guts::liberty::{read, TimingSense};
use guts::models::model_path;
use guts::plan::arcs::{plan_cell, CellPlan, States};
use guts::plan::load::{external_load, written_index};
use guts::plan::sample::{applies, arc_seed, sample, Set};
use guts::target::TARGETS;
use std::collections::BTreeSet;
use std::path::Path;

fn shipped(cell: &str) -> CellPlan {
    let kit = Kit::from_env().expect("the kit must be installed");
    let (header, cells) = read::read_file(&kit.liberty("tt_025C_1v80"), &[cell]).expect("shipped Liberty");
    plan_cell(&cells[0], &header, &guts::config::Config::embedded().unwrap().disable.criteria()).expect("arc plan")
}

#[test]
fn mux2_4_has_two_s_arcs_with_their_own_models() {
    println!("mux2_4: two S to X arcs, opposite senses, distinct model files");
    let plan = shipped("sky130_fd_sc_hd__mux2_4");
    // find the two S arcs
    let s_arcs: Vec<_> = plan.arcs.iter().filter(|arc| arc.key.related == "S").collect();
    assert_eq!(s_arcs.len(), 2);
    let senses: BTreeSet<TimingSense> = s_arcs.iter().map(|arc| arc.key.sense).collect();
    assert_eq!(senses, BTreeSet::from([TimingSense::PositiveUnate, TimingSense::NegativeUnate]));

    // check distinct model files
    let mut files = BTreeSet::new();
    for arc in &plan.arcs {
        for (edge, quantity) in TARGETS {
            assert!(files.insert(model_path(Path::new("build/models"), "mux2_4", &arc.key, edge, quantity)));
        }
    }
    assert_eq!(files.len(), plan.arcs.len() * 4);

    // The positive S arc needs A1 high and A0 low, and the negative one the reverse.
    for arc in s_arcs {
        let States::Data(state) = &arc.states[0] else { panic!("data arc") };
        let level = |pin: &str| state.iter().find(|(name, _)| name == pin).unwrap().1;
        let positive = arc.key.sense == TimingSense::PositiveUnate;
        assert_eq!(arc.states.len(), 1, "one side state for {}", arc.key.name());
        assert_eq!((level("A0"), level("A1")), (!positive, positive));
    }
}

#[test]
fn ebufn_1_arcs_and_external_loads() {
    println!("ebufn_1: data, enable and disable arcs, one edge a tri-state run, kit external loads");
    let plan = shipped("sky130_fd_sc_hd__ebufn_1");
    // check the arc names
    let names: Vec<String> = plan.arcs.iter().map(|arc| arc.key.name()).collect();
    assert_eq!(
        names,
        [
            "A_Z_combinational_positive_unate",
            "TE_B_Z_three_state_enable_negative_unate",
            "TE_B_Z_three_state_disable_positive_unate"
        ]
    );
    assert!(plan.left_out.is_empty(), "{:?}", plan.left_out);

    // check the enable and disable levels and states
    for arc in &plan.arcs[1..] {
        assert_eq!(arc.enabled_level, Some(false), "{}", arc.key.name());
        let mut levels = Vec::new();
        for states in &arc.states {
            let (States::Enable { state, high } | States::Disable { state, high }) = states else {
                panic!("{} has data states", arc.key.name())
            };
            // A drives Z, so the state's A level is the output level
            assert_eq!(state, &vec![("A".to_string(), *high)]);
            levels.push(*high);
        }
        assert_eq!(levels, [false, true]);
    }
    assert_eq!(plan.arcs[2].criteria, guts::config::Config::embedded().unwrap().disable.criteria());
    assert_eq!(plan.arcs[2].key.targets().len(), 2, "a disable arc has delays only");

    // External loads are the power-table index_2, from 0.5 fF.
    for arc in &plan.arcs {
        assert_eq!(arc.loads.first(), Some(&0.0005));
        assert!((arc.loads.last().unwrap() - 0.07599874).abs() < 1e-9);
    }
}

#[test]
fn testbench_load_is_the_index_less_the_z_capacitance() {
    println!("load convention: tri-state index less Z capacitance, combinational index as it is");
    let ebufn = shipped("sky130_fd_sc_hd__ebufn_1");
    // round-trip each ebufn load
    let z = 0.00155;
    let loads = &ebufn.arcs[0].loads;
    let index = written_index(loads, z);
    for (load, written) in loads.iter().zip(&index) {
        let external = external_load(*written, z).unwrap();
        assert!((external - load).abs() < 1e-15, "{external} against {load}");
        assert!(external > 0.0);
    }

    // refuse indices not above Z
    assert!(external_load(z, z).is_err());
    assert!(external_load(z * 0.9, z).is_err());

    // place mux2_4's whole index outside
    let mux = shipped("sky130_fd_sc_hd__mux2_4");
    let loads = &mux.arcs[0].loads;
    assert!((loads.last().unwrap() - 0.5365088).abs() < 1e-6);
    for (load, written) in loads.iter().zip(written_index(loads, 0.0)) {
        assert_eq!(external_load(written, 0.0).unwrap(), *load);
    }
}

#[test]
fn shipped_samples_count_and_stay_in_range() {
    println!("sample of every shipped arc: counts by set, dense points, every point in range");
    let config = Config::embedded().unwrap();
    for cell in ["sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__mux2_4"] {
        let plan = shipped(cell);
        for arc in &plan.arcs {
            let points = sample(&config, cell, arc, arc_seed(cell, &arc.key)).unwrap();
            let dense: usize = config
                .sample
                .dense
                .iter()
                .filter(|dense| applies(dense, cell, arc))
                .map(|dense| dense.supplies.len() * dense.temperatures.len() * dense.per_condition)
                .sum();

            // count the grid and drawn points
            let grid = points.iter().filter(|(set, _)| *set == Set::Grid).count();
            let drawn = points.iter().filter(|(set, _)| *set == Set::Drawn).count();
            let conditions = config.sample.supplies.len() * config.sample.temperatures.len();
            println!("  {cell} {}: {grid} grid and {drawn} drawn points", arc.key.name());
            assert_eq!(grid, 5 * arc.slews.len() * arc.loads.len());

            // The plane corners repeat the grid at the five grid conditions.
            assert_eq!(drawn, conditions * config.sample.drawn_per_condition - 5 * 4 + dense);

            // check the ranges
            let (slew_low, slew_high) = (arc.slews[0], arc.slews[arc.slews.len() - 1]);
            let (load_low, load_high) = (arc.loads[0], arc.loads[arc.loads.len() - 1]);
            for (_, point) in &points {
                assert!(point.supply >= config.range.supply[0] && point.supply <= config.range.supply[1]);
                assert!(
                    point.temperature >= config.range.temperature[0]
                        && point.temperature <= config.range.temperature[1]
                );
                assert!(point.slew >= slew_low && point.slew <= slew_high, "slew of {point:?}");
                assert!(point.load >= load_low && point.load <= load_high, "load of {point:?}");
            }
        }
    }
}

#[test]
fn knots_sit_at_the_inner_slew_index_values() {
    println!("candidates: one slew knot at each inner shipped slew index value of ebufn_1's A to Z arc");
    let plan = shipped("sky130_fd_sc_hd__ebufn_1");
    let arc = &plan.arcs[0];
    let config = guts::config::Config::embedded().unwrap();
    let mut knots: Vec<f64> = guts::fit::candidates::candidates(&config, arc, guts::fit::Transform::Log)
        .iter()
        .filter_map(|candidate| match candidate.basis {
            guts::fit::Basis::MixedKnot { knot, .. } => Some(knot),
            _ => None,
        })
        .collect();
    knots.dedup();
    assert_eq!(knots, arc.slews[1..arc.slews.len() - 1]);
}

#[test]
fn a_dense_region_naming_none_of_its_cells_arcs_is_refused() {
    println!("dense regions: one that names a cell but none of its arcs is refused when planned");
    let region = |arcs: &str| {
        guts::config::DEFAULT.replace(
            "[unseen]",
            &format!(
                "[[sample.dense]]\nsupplies = [1.95]\ntemperatures = [100.0]\nper_condition = 2\n\
                 slew_part = [0.0, 0.5]\nload_part = [0.0, 0.2]\ncells = [\"sky130_fd_sc_hd__ebufn_1\"]\n\
                 arcs = [{arcs}]\n\n[unseen]"
            ),
        )
    };
    let cells = ["sky130_fd_sc_hd__ebufn_1".to_string()];

    // name an arc of another cell
    let config = Config::parse(&region("\"A0_X_combinational_positive_unate\"")).unwrap();
    let shipped = guts::plan::Shipped::read(&config).unwrap();
    let error = format!("{:#}", guts::plan::characterisation(&config, &shipped, &cells, &[]).unwrap_err());
    println!("  {error}");
    let key = format!("sample.dense[{}].arcs", config.sample.dense.len() - 1);
    assert!(error.contains(&key), "{error}");

    // name one of its arcs beside it
    let config =
        Config::parse(&region("\"A0_X_combinational_positive_unate\", \"A_Z_combinational_positive_unate\"")).unwrap();
    assert!(guts::plan::characterisation(&config, &shipped, &cells, &[]).is_ok());
}

#[test]
fn runs_are_counted_before_any_point_is_drawn() {
    println!("planned runs: the count against the plan of ebufn_1, the limit just past and at it");
    let config = Config::embedded().unwrap();
    let shipped = guts::plan::Shipped::read(&config).unwrap();
    let cells = vec!["sky130_fd_sc_hd__ebufn_1".to_string()];

    // The count exceeds the plan by the four corners of the slew and load plane at each sample
    // condition that also holds the shipped grid (the corner and the four range corners).
    let planned = guts::plan::planned_runs(&config, &shipped, &cells, &[]).unwrap();
    let work = guts::plan::characterisation(&config, &shipped, &cells, &[]).unwrap();
    let runs: usize = work.testbenches.iter().map(|testbench| testbench.runs()).sum();
    let charges: usize = work
        .testbenches
        .iter()
        .filter_map(|testbench| match testbench {
            guts::plan::Testbench::Charge { states, .. } => Some(states.len()),
            _ => None,
        })
        .sum();
    let charge_runs: usize = work.capacitances.iter().map(|item| item.testbench.runs()).sum();
    println!("  {charges} charge states, {charge_runs} charge runs");
    assert_eq!(charge_runs, 2 * charges, "each charge state runs a rising and a falling ramp");
    let states: usize = work.arcs.iter().map(|arc| arc.arc.states.len()).sum();
    println!("  {planned} counted, {runs} planned, {states} arc states");
    assert_eq!(planned - runs, 4 * 5 * states);

    // refuse the limit just past
    assert!(guts::plan::check_runs(guts::config::MOST_RUNS).is_ok());
    let error = guts::plan::check_runs(guts::config::MOST_RUNS + 1).unwrap_err().to_string();
    println!("  {error}");
    assert!(error.contains("plans 1000001 runs, above the limit of 1000000"), "{error}");

    // Ten thousand drawn points a condition give ebufn_1's three arcs and five side states 1.5
    // million runs, refused before the 300,000 points of an arc are drawn.
    let mut large = config.clone();
    large.sample.drawn_per_condition = 10_000;
    let started = std::time::Instant::now();
    let error = format!("{:#}", guts::plan::characterisation(&large, &shipped, &cells, &[]).unwrap_err());
    println!("  {error} ({:.2} s)", started.elapsed().as_secs_f64());
    assert!(error.contains("runs, above the limit of 1000000"), "{error}");
}
