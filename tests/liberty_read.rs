// Liberty reader tests

use anyhow::Result;
use guts::kit::Kit;
use guts::liberty::read::{read_file, read_library, read_library_str, read_str};
use guts::liberty::{Cell, Direction, DriverWaveform, Header, OperatingConditions, Table, TimingSense, TimingType};
use std::path::{Path, PathBuf};
use std::time::Instant;

const TARGETS: [&str; 6] = [
    "sky130_fd_sc_hd__ebufn_1",
    "sky130_fd_sc_hd__ebufn_8",
    "sky130_fd_sc_hd__einvp_2",
    "sky130_fd_sc_hd__einvn_4",
    "sky130_fd_sc_hd__mux2_4",
    "sky130_fd_sc_hd__a2bb2o_1",
];

const NONE: &[&str] = &[];
const TBUF: &[&str] = &["tbuf_demo"];
const SHIPPED: Changes = &[];

/// Text replacements applied to small.lib in turn
type Changes = &'static [(&'static str, &'static str)];

/// Assertions on what one case read
type Check = fn(&Header, &[Cell]);

// Turn the rising_edge arc of flop_demo into one the reader supports.
const FLOP_COMBINATIONAL: (&str, &str) =
    ("timing_type : \"rising_edge\";", "timing_type : \"combinational\";\n timing_sense : \"non_unate\";");

const LOWER_FALL: &str = "slew_lower_threshold_pct_fall : 15.0;";
const UPPER_RISE: &str = "slew_upper_threshold_pct_rise : 90.0;";
const DERATE: &str = "slew_derate_from_library : 0.6;";

fn small_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/small.lib")
}

/// small.lib with each change made once, and each `from` found exactly once
fn changed(changes: &[(&str, &str)]) -> String {
    let path = small_path();
    let mut text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    for (from, to) in changes {
        assert_eq!(text.matches(from).count(), 1, "{from:?} must occur once in small.lib");
        text = text.replacen(from, to, 1);
    }
    text
}

fn temporary(name: &str, text: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("guts-read-{name}-{}.lib", std::process::id()));
    std::fs::write(&path, text).unwrap();
    path
}

fn typical_path() -> PathBuf {
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("kit needed by this test: {error:#}"));
    kit.liberty("tt_025C_1v80")
}

fn error_of<T>(result: Result<T>) -> String {
    match result {
        Ok(_) => panic!("the reader accepted it"),
        Err(error) => format!("{error:#}"),
    }
}

fn names(cells: &[Cell]) -> Vec<&str> {
    cells.iter().map(|cell| cell.name.as_str()).collect()
}

fn table<'a>(cell: &'a Cell, pin: &str, group: usize, kind: &str) -> &'a Table {
    &cell.pin(pin).unwrap().timing[group].tables[kind]
}

#[test]
fn refusals_name_the_fault() {
    println!("small.lib variants that read_str refuses, each with its message");
    let cases: [(&str, Changes, &[&str], &str); 69] = [
        // Unbalanced braces
        (
            "library left open",
            &[("    }\n}\n", "    }\n")],
            NONE,
            "file ends inside the library group of line 2",
        ),
        (
            "brace after the library",
            &[("    }\n}\n", "    }\n}\n}\n")],
            NONE,
            "line 169: text after the end of the library",
        ),
        (
            "scalar table left open",
            &[(
                "                    values(\"0.0\");\n                }",
                "values(\"0.0\");",
            )],
            NONE,
            "file ends inside the library",
        ),
        // Tables
        (
            "short row in cell_rise",
            &[("\"0.31, 0.37, 0.43\"", "\"0.31, 0.37\"")],
            TBUF,
            "line 115: values has a row of 2 numbers, index_2 has 3 entries in cell_rise",
        ),
        (
            "long row in cell_rise",
            &[("\"0.31, 0.37, 0.43\"", "\"0.31, 0.37, 0.43, 0.5\"")],
            TBUF,
            "row of 4 numbers",
        ),
        (
            "missing row in rise_transition",
            &[(
                "values(\"0.05, 0.09, 0.27\", \"0.06, 0.1, 0.28\")",
                "values(\"0.05, 0.09, 0.27\")",
            )],
            TBUF,
            "values has 1 rows, index_1 has 2 entries",
        ),
        (
            "text in index_2",
            &[(
                "index_2(\"0.002, 0.02, 0.09\");\n                    values(\"0.11",
                "index_2(\"0.002, x, 0.09\");\n                    values(\"0.11",
            )],
            TBUF,
            "line 113: index_2 entry 'x' is not a number",
        ),
        (
            "text in index_1",
            &[(
                "cell_rise (\"delay_2x3\") {\n                    index_1(\"0.01, 0.9\");",
                "cell_rise (\"delay_2x3\") {\n                    index_1(\"0.01, fast\");",
            )],
            TBUF,
            "line 112: index_1 entry 'fast' is not a number",
        ),
        (
            "short one-dimensional table",
            &[("values(\"0.21, 0.25, 0.4\")", "values(\"0.21, 0.25\")")],
            TBUF,
            "has 2 numbers, index_1 has 3",
        ),
        (
            "nan in a one-dimensional table",
            &[("values(\"0.21, 0.25, 0.4\")", "values(\"0.21, 0.25, nan\")")],
            TBUF,
            "'nan' is not a number",
        ),
        (
            "table without values",
            &[("values(\"0.21, 0.25, 0.4\");", "")],
            TBUF,
            "line 132: cell_rise has no values",
        ),
        // Axes
        (
            "falling index_1",
            &[(
                "index_1(\"0.01, 0.9\");\n                    index_2(\"0.002, 0.02, 0.09\");\n                    values(\"0.05",
                "index_1(\"0.9, 0.01\");\n                    index_2(\"0.002, 0.02, 0.09\");\n                    values(\"0.05",
            )],
            TBUF,
            "index_1 is not strictly increasing",
        ),
        (
            "undeclared template",
            &[("cell_rise (\"slew_3\")", "cell_rise (\"slew_9\")")],
            TBUF,
            "uses undeclared template slew_9",
        ),
        (
            "delay template with load first",
            &[(
                "variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1(\"1, 2\");\n        index_2(\"1, 2, 3\");",
                "variable_1 : \"total_output_net_capacitance\";\n        variable_2 : \"input_net_transition\";\n        index_1(\"1, 2\");\n        index_2(\"1, 2, 3\");",
            )],
            TBUF,
            "template delay_2x3 has variables",
        ),
        (
            "power template without the load",
            &[(
                "variable_2 : \"total_output_net_capacitance\";\n        index_1(\"1, 2\");\n        index_2(\"1, 2\");",
                "variable_2 : \"related_out_total_output_net_capacitance\";\n        index_1(\"1, 2\");\n        index_2(\"1, 2\");",
            )],
            TBUF,
            "power_2x2 has no total_output_net_capacitance",
        ),
        // Missing thresholds
        (
            "no input_threshold_pct_rise",
            &[("input_threshold_pct_rise : 45.0;", "")],
            NONE,
            "library demo_lib (line 2) has no input_threshold_pct_rise",
        ),
        (
            "no input_threshold_pct_fall",
            &[("input_threshold_pct_fall : 55.0;", "")],
            NONE,
            "library demo_lib (line 2) has no input_threshold_pct_fall",
        ),
        (
            "no output_threshold_pct_rise",
            &[("output_threshold_pct_rise : 48.0;", "")],
            NONE,
            "library demo_lib (line 2) has no output_threshold_pct_rise",
        ),
        (
            "no output_threshold_pct_fall",
            &[("output_threshold_pct_fall : 52.0;", "")],
            NONE,
            "library demo_lib (line 2) has no output_threshold_pct_fall",
        ),
        (
            "no slew_lower_threshold_pct_rise",
            &[("slew_lower_threshold_pct_rise : 10.0;", "")],
            NONE,
            "library demo_lib (line 2) has no slew_lower_threshold_pct_rise",
        ),
        (
            "no slew_upper_threshold_pct_rise",
            &[(UPPER_RISE, "")],
            NONE,
            "library demo_lib (line 2) has no slew_upper_threshold_pct_rise",
        ),
        (
            "no slew_lower_threshold_pct_fall",
            &[(LOWER_FALL, "")],
            NONE,
            "library demo_lib (line 2) has no slew_lower_threshold_pct_fall",
        ),
        (
            "no slew_upper_threshold_pct_fall",
            &[("slew_upper_threshold_pct_fall : 85.0;", "")],
            NONE,
            "library demo_lib (line 2) has no slew_upper_threshold_pct_fall",
        ),
        // Missing units and nominals
        (
            "no time_unit",
            &[("time_unit : \"1ns\";", "")],
            NONE,
            "has no time_unit",
        ),
        (
            "no voltage_unit",
            &[("voltage_unit : \"1V\";", "")],
            NONE,
            "has no voltage_unit",
        ),
        (
            "no current_unit",
            &[("current_unit : \"1mA\";", "")],
            NONE,
            "has no current_unit",
        ),
        (
            "no leakage_power_unit",
            &[("leakage_power_unit : \"1nW\";", "")],
            NONE,
            "has no leakage_power_unit",
        ),
        (
            "no pulling_resistance_unit",
            &[("pulling_resistance_unit : \"1kohm\";", "")],
            NONE,
            "has no pulling_resistance_unit",
        ),
        (
            "no nom_process",
            &[("nom_process : 1.05;", "")],
            NONE,
            "has no nom_process",
        ),
        (
            "no nom_voltage",
            &[("nom_voltage : 1.7;", "")],
            NONE,
            "has no nom_voltage",
        ),
        (
            "no nom_temperature",
            &[("nom_temperature : 30.0;", "")],
            NONE,
            "has no nom_temperature",
        ),
        (
            "no slew_derate_from_library",
            &[(DERATE, "")],
            NONE,
            "has no slew_derate_from_library",
        ),
        (
            "no delay_model",
            &[("delay_model : \"table_lookup\";", "")],
            NONE,
            "has no delay_model",
        ),
        (
            "no default_operating_conditions",
            &[("default_operating_conditions : \"slow_demo\";", "")],
            NONE,
            "has no default_operating_conditions",
        ),
        (
            "no capacitive_load_unit",
            &[("capacitive_load_unit(1.0, \"pf\");", "")],
            NONE,
            "library has no capacitive_load_unit",
        ),
        // Header values
        (
            "cell without a name",
            &[("cell (\"tbuf_demo\")", "cell ()")],
            NONE,
            "cell group must have exactly one name",
        ),
        (
            "time unit of 10 ns",
            &[("time_unit : \"1ns\"", "time_unit : \"10ns\"")],
            NONE,
            "time_unit \"10ns\" is not one of",
        ),
        (
            "load unit multiplier of zero",
            &[("(1.0, \"pf\")", "(0, \"pf\")")],
            NONE,
            "capacitive_load_unit multiplier 0 is not above zero",
        ),
        (
            "negative load unit multiplier",
            &[("(1.0, \"pf\")", "(-1, \"ff\")")],
            NONE,
            "capacitive_load_unit multiplier -1 is not above zero",
        ),
        (
            "time unit in microseconds",
            &[("time_unit : \"1ns\"", "time_unit : \"1us\"")],
            NONE,
            "time_unit \"1us\" is not one of",
        ),
        (
            "load unit in nanofarads",
            &[("(1.0, \"pf\")", "(1.0, \"nf\")")],
            NONE,
            "is neither pf nor ff",
        ),
        (
            "word for nom_voltage",
            &[("nom_voltage : 1.7;", "nom_voltage : high;")],
            NONE,
            "nom_voltage value 'high' is not a number",
        ),
        (
            "default conditions without their group",
            &[(
                "default_operating_conditions : \"slow_demo\"",
                "default_operating_conditions : \"tt_demo\"",
            )],
            NONE,
            "tt_demo names no operating_conditions group",
        ),
        (
            "nom_process given twice",
            &[(
                "nom_process : 1.05;",
                "nom_process : 1.05;\n    nom_process : 1.0;",
            )],
            NONE,
            "nom_process is given twice",
        ),
        (
            "short driver waveform row",
            &[("\"0.0, 0.21, 0.47\"", "\"0.0, 0.21\"")],
            NONE,
            "row of 2 numbers, index_2 has 3",
        ),
        // Threshold limits
        (
            "slew_lower_threshold_pct_fall at 0",
            &[(LOWER_FALL, "slew_lower_threshold_pct_fall : 0.0;")],
            NONE,
            "slew_lower_threshold_pct_fall 0 is outside (0, 100)",
        ),
        (
            "slew_upper_threshold_pct_rise at 100",
            &[(UPPER_RISE, "slew_upper_threshold_pct_rise : 100.0;")],
            NONE,
            "slew_upper_threshold_pct_rise 100 is outside (0, 100)",
        ),
        (
            "slew_lower_threshold_pct_fall at its upper",
            &[(LOWER_FALL, "slew_lower_threshold_pct_fall : 85.0;")],
            NONE,
            "slew_lower_threshold_pct_fall 85 is not below slew_upper_threshold_pct_fall 85",
        ),
        (
            "slew_upper_threshold_pct_rise under its lower",
            &[(UPPER_RISE, "slew_upper_threshold_pct_rise : 9.0;")],
            NONE,
            "slew_lower_threshold_pct_rise 10 is not below slew_upper_threshold_pct_rise 9",
        ),
        (
            "slew derate at 0",
            &[(DERATE, "slew_derate_from_library : 0.0;")],
            NONE,
            "slew_derate_from_library 0 is outside (0, 1]",
        ),
        (
            "slew derate past 1",
            &[(DERATE, "slew_derate_from_library : 1.01;")],
            NONE,
            "slew_derate_from_library 1.01 is outside (0, 1]",
        ),
        // Timing groups
        (
            "unknown timing_type",
            &[(
                "timing_type : \"three_state_enable\"",
                "timing_type : \"three_state_maybe\"",
            )],
            TBUF,
            "unsupported timing_type three_state_maybe",
        ),
        (
            "unknown timing_sense",
            &[(
                "timing_sense : \"negative_unate\"",
                "timing_sense : \"sideways_unate\"",
            )],
            TBUF,
            "unsupported timing_sense sideways_unate",
        ),
        (
            "timing without timing_sense",
            &[("timing_sense : \"negative_unate\";", "")],
            TBUF,
            "has no timing_sense",
        ),
        (
            "rising_edge timing of flop_demo",
            SHIPPED,
            &["flop_demo"],
            "unsupported timing_type rising_edge",
        ),
        // Cells
        (
            "cell defined twice",
            &[("cell (\"flop_demo\")", "cell (\"tbuf_demo\")")],
            TBUF,
            "line 149: cell tbuf_demo is defined twice",
        ),
        (
            "bus group",
            &[("area : 4.25;", "area : 4.25;\n bus (\"D\") {\n }")],
            TBUF,
            "cell tbuf_demo has a bus group, which is not supported",
        ),
        (
            "cell without area",
            &[("area : 4.25;", "")],
            TBUF,
            "cell tbuf_demo (line 64) has no area",
        ),
        (
            "dont_use neither true nor false",
            &[("area : 4.25;", "area : 4.25;\n        dont_use : maybe;")],
            TBUF,
            "line 66: dont_use value 'maybe' is neither true nor false (cell tbuf_demo)",
        ),
        (
            "unknown pin direction",
            &[(
                "direction : \"output\";\n            function : \"(A)\"",
                "direction : \"sideways\";\n            function : \"(A)\"",
            )],
            TBUF,
            "pin Y (line 94) has unknown direction sideways (cell tbuf_demo)",
        ),
        (
            "pg_pin without voltage_name",
            &[("voltage_name : \"VGND\";", "")],
            TBUF,
            "pg_pin VGND (line 70) has no voltage_name (cell tbuf_demo)",
        ),
        (
            "scalar table with index_2 only",
            &[(
                "rise_transition (\"scalar\") {",
                "rise_transition (\"scalar\") {\n index_2(\"0.1, 0.2\");",
            )],
            TBUF,
            "rise_transition has index_2 without index_1",
        ),
        (
            "cell not in the library",
            SHIPPED,
            &["tbuf_demo", "absent_demo"],
            "cell absent_demo is not in library demo_lib",
        ),
        // Syntax
        (
            "closing quote missing after (A)",
            &[("function : \"(A)\";", "function : \"(A);")],
            NONE,
            "line 97: expected an attribute or group name, found '('",
        ),
        (
            "stray backslash",
            &[(
                "values(\"0.12, 0.14, 0.2\", \"0.32, 0.38, 0.44\");",
                "values(\"0.12, 0.14, 0.2\", \\ \"0.32, 0.38, 0.44\");",
            )],
            NONE,
            "line 119: stray backslash",
        ),
        (
            "quoted string left open",
            &[(
                "timing_type : \"rising_edge\";",
                "timing_type : \"rising_edge;",
            )],
            NONE,
            "quoted string is never closed",
        ),
        (
            "attribute without a colon",
            &[("area : 4.25;", "area 4.25;")],
            NONE,
            "line 65: expected ':' or '(' after 'area'",
        ),
        (
            "empty argument",
            &[(
                "define(demo_option,library,string);",
                "define(demo_option,,string);",
            )],
            NONE,
            "line 3: unexpected ',' in define",
        ),
        (
            "comment left open",
            &[("Every number is made up. */", "Every number is made up.")],
            NONE,
            "line 1: comment is never closed",
        ),
    ];

    for (name, changes, cells, expected) in cases {
        let error = error_of(read_str(&changed(changes), cells));
        println!("refuse {name}: {error}");
        assert!(error.contains(expected), "{name}: {error}");
    }
}

#[test]
fn accepted_variants_read_their_values() {
    println!("small.lib variants that read_str accepts, with the values read");
    let cases: [(&str, Changes, &[&str], Check); 13] = [
        ("shipped header", SHIPPED, NONE, small_header),
        ("shipped tbuf_demo", SHIPPED, TBUF, small_cell),
        ("cells in the order asked", &[FLOP_COMBINATIONAL], &["flop_demo", "tbuf_demo"], |_, cells| {
            assert_eq!(names(cells), ["flop_demo", "tbuf_demo"]);
            assert_eq!(cells[0].pin("Q").unwrap().timing[0].timing_sense, TimingSense::NonUnate);
        }),
        // Units
        ("time unit 100ps", &[("time_unit : \"1ns\"", "time_unit : \"100ps\"")], NONE, |header, _| {
            assert!((header.time_unit_ns - 0.1).abs() < 1e-15)
        }),
        ("time unit 1ps", &[("time_unit : \"1ns\"", "time_unit : \"1ps\"")], NONE, |header, _| {
            assert!((header.time_unit_ns - 0.001).abs() < 1e-15)
        }),
        ("load unit 1 ff", &[("(1.0, \"pf\")", "(1, \"ff\")")], NONE, |header, _| {
            assert_eq!(header.cap_unit_pf, 0.001);
            assert_eq!(header.capacitive_load_unit, (1.0, "ff".to_string()));
        }),
        ("load unit 10 ff as a bare word", &[("(1.0, \"pf\")", "(10, ff)")], NONE, |header, _| {
            assert!((header.cap_unit_pf - 0.01).abs() < 1e-15)
        }),
        // Threshold limits
        (
            "slew_lower_threshold_pct_fall just above 0",
            &[(LOWER_FALL, "slew_lower_threshold_pct_fall : 0.01;")],
            NONE,
            |header, _| assert_eq!(header.thresholds.slew_lower_fall, 0.01),
        ),
        (
            "slew_upper_threshold_pct_rise just under 100",
            &[(UPPER_RISE, "slew_upper_threshold_pct_rise : 99.99;")],
            NONE,
            |header, _| assert_eq!(header.thresholds.slew_upper_rise, 99.99),
        ),
        (
            "slew_lower_threshold_pct_fall just under its upper",
            &[(LOWER_FALL, "slew_lower_threshold_pct_fall : 84.9;")],
            NONE,
            |header, _| assert_eq!(header.thresholds.slew_lower_fall, 84.9),
        ),
        ("slew derate at 1", &[(DERATE, "slew_derate_from_library : 1.0;")], NONE, |header, _| {
            assert_eq!(header.slew_derate, 1.0)
        }),
        // Cell attributes
        ("dont_use true", &[("area : 4.25;", "area : 4.25;\n        dont_use : true;")], TBUF, |_, cells| {
            assert!(cells[0].dont_use && cells[0].notes.is_empty())
        }),
        // Strings
        (
            "string continued on the next line",
            &[("function : \"(A)\";", "function : \"(A \\\n              & 1)\";")],
            TBUF,
            |_, cells| assert_eq!(cells[0].pin("Y").unwrap().function.as_deref(), Some("(A & 1)")),
        ),
    ];

    for (name, changes, cells, check) in cases {
        println!("accept {name}");
        let (header, read) = read_str(&changed(changes), cells).unwrap_or_else(|error| panic!("{name}: {error:#}"));
        check(&header, &read);
    }
}

fn small_header(header: &Header, cells: &[Cell]) {
    // check the name and thresholds
    assert!(cells.is_empty());
    assert_eq!(header.library_name, "demo_lib");
    let thresholds = header.thresholds;
    assert_eq!(
        [
            thresholds.input_rise,
            thresholds.input_fall,
            thresholds.output_rise,
            thresholds.output_fall,
            thresholds.slew_lower_rise,
            thresholds.slew_upper_rise,
            thresholds.slew_lower_fall,
            thresholds.slew_upper_fall,
        ],
        [45.0, 55.0, 48.0, 52.0, 10.0, 90.0, 15.0, 85.0]
    );

    // check the nominals and waveform
    assert_eq!(header.slew_derate, 0.6);
    assert_eq!((header.nom_process, header.nom_voltage, header.nom_temperature), (1.05, 1.7, 30.0));
    assert_eq!(
        header.driver_waveform,
        Some(DriverWaveform {
            name: Some("ramp".to_string()),
            slews: vec![0.02, 0.4],
            voltages: vec![0.0, 0.5, 1.0],
            times: vec![vec![0.0, 0.011, 0.023], vec![0.0, 0.21, 0.47]],
        })
    );

    // check the operating conditions
    assert_eq!(header.default_operating_conditions, "slow_demo");
    assert_eq!(
        header.operating_conditions[1],
        OperatingConditions {
            name: "slow_demo".to_string(),
            process: 1.1,
            voltage: 1.6,
            temperature: 90.0,
            tree_type: Some("balanced_tree".to_string()),
        }
    );
    assert_eq!(header.operating_conditions[0].temperature, -10.0);
    assert_eq!(header.operating_conditions[0].tree_type, None);

    // check the voltage map
    let map: Vec<_> = header.voltage_map.iter().map(|(name, volts)| (name.as_str(), *volts)).collect();
    assert_eq!(map, [("VPWR", 1.7), ("VGND", 0.0), ("VPB", 1.75)]);
    assert_eq!(header.default_max_transition, Some(2.0));
}

fn small_cell(_: &Header, cells: &[Cell]) {
    let cell = &cells[0];
    assert_eq!(cell.area, 4.25);
    assert!(!cell.dont_use);

    // check the power pin attributes
    let vpwr = &cell.pg_pins[1];
    assert_eq!(
        (vpwr.name.as_str(), vpwr.pg_type.as_str(), vpwr.voltage_name.as_str()),
        ("VPWR", "primary_power", "VPWR")
    );
    let attributes: Vec<_> = vpwr.attributes.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(attributes, ["physical_connection", "related_bias_pin"]);

    // check the pin attributes
    let a = cell.pin("A").unwrap();
    assert_eq!((a.capacitance, a.rise_capacitance, a.fall_capacitance), (Some(0.0021), Some(0.0022), Some(0.002)));
    assert_eq!(
        (a.max_transition, a.related_power_pin.as_deref(), a.related_ground_pin.as_deref()),
        (Some(1.4), Some("VPWR"), Some("VGND"))
    );
    let y = cell.pin("Y").unwrap();
    assert_eq!(y.max_capacitance, Some(0.08));
    assert_eq!(y.power_index_2, Some(vec![0.001, 0.07]));

    // check the two-dimensional tables
    let rise = table(cell, "Y", 0, "cell_rise");
    assert_eq!(rise.index_1, [0.01, 0.9]);
    assert_eq!(rise.index_2, [0.002, 0.02, 0.09]);
    assert_eq!(rise.values, [[0.11, 0.13, 0.19], [0.31, 0.37, 0.43]]);
    assert_eq!(table(cell, "Y", 0, "cell_fall").index_2, [1.0, 2.0, 3.0], "index_2 from the template");
    assert_eq!(y.timing[0].tables.len(), 3);

    // check a one-dimensional table
    let enable = &y.timing[1];
    assert_eq!(enable.when.as_deref(), Some("A"));
    let ramp = &enable.tables["cell_rise"];
    assert_eq!(ramp.index_1, [0.05, 0.5, 1.5]);
    assert!(ramp.index_2.is_empty());
    assert_eq!(ramp.values, [[0.21], [0.25], [0.4]]);

    // check both scalar tables
    let disable = &y.timing[2];
    assert_eq!(disable.tables["rise_transition"].values, [[0.0]]);
    let empty = &disable.tables["fall_transition"];
    assert!(empty.index_1.is_empty() && empty.index_2.is_empty() && empty.values.is_empty());
    assert_eq!(empty.template, "scalar");
}

#[test]
fn read_library_reads_every_cell_in_file_order() {
    println!("read_library: every cell of small.lib in file order, as read_str reads them by name");
    let cases: [(&str, Changes, Result<&[&str], &str>); 4] = [
        ("flop_demo made combinational", &[FLOP_COMBINATIONAL], Ok(&["tbuf_demo", "flop_demo"])),
        (
            "flop_demo renamed ahead of tbuf_demo",
            &[FLOP_COMBINATIONAL, ("cell (\"flop_demo\")", "cell (\"aaa_demo\")")],
            Ok(&["tbuf_demo", "aaa_demo"]),
        ),
        ("shipped small.lib with its rising_edge arc", SHIPPED, Err("unsupported timing_type rising_edge")),
        (
            "cell defined twice",
            &[FLOP_COMBINATIONAL, ("cell (\"flop_demo\")", "cell (\"tbuf_demo\")")],
            Err("line 149: cell tbuf_demo is defined twice"),
        ),
    ];

    for (name, changes, expected) in cases {
        println!("read_library on {name}");
        // read it from a file
        let text = changed(changes);
        let path = temporary("every-cell", &text);
        let from_file = read_library(&path);
        std::fs::remove_file(&path).unwrap();

        // check the cells or error
        match expected {
            Ok(expected) => {
                let (header, cells) = from_file.unwrap_or_else(|error| panic!("{name}: {error:#}"));
                assert_eq!(names(&cells), expected, "{name}");
                let by_name = read_str(&text, expected).unwrap();
                assert_eq!((&header, &cells), (&by_name.0, &by_name.1), "{name}");
                assert_eq!(read_library_str(&text).unwrap(), (header, cells), "{name}");
            }
            Err(expected) => {
                let error = error_of(from_file);
                assert!(error.starts_with(&format!("{}: ", path.display())), "{name}: {error}");
                assert!(error.contains(expected), "{name}: {error}");
                assert!(error_of(read_library_str(&text)).contains(expected), "{name}");
            }
        }
    }
}

#[test]
fn file_faults_name_the_file() {
    println!("read_file and read_library name the file when it is missing or garbled");
    let missing = Path::new("/nonexistent/demo.lib");
    let garbled = temporary("garbled", &changed(&[("\"0.31, 0.37, 0.43\"", "\"0.31, 0.37\"")]));
    let typical = typical_path();
    let cases = [
        (
            "read_file on a missing file",
            read_file(missing, NONE),
            "cannot read Liberty file /nonexistent/demo.lib".to_string(),
            "",
        ),
        (
            "read_file on a garbled file",
            read_file(&garbled, TBUF),
            format!("{}: line 115:", garbled.display()),
            "values has a row of 2 numbers",
        ),
        (
            "read_file on a cell the kit lacks",
            read_file(&typical, &["sky130_fd_sc_hd__nosuch_1"]),
            typical.display().to_string(),
            "cell sky130_fd_sc_hd__nosuch_1 is not in library sky130_fd_sc_hd__tt_025C_1v80",
        ),
        (
            "read_library on a missing file",
            read_library(missing),
            "cannot read Liberty file /nonexistent/demo.lib".to_string(),
            "",
        ),
        (
            "read_library on a garbled file",
            read_library(&garbled),
            format!("{}: line 115:", garbled.display()),
            "values has a row of 2 numbers",
        ),
    ];
    std::fs::remove_file(&garbled).unwrap();

    // check each names the file
    for (name, result, start, fragment) in cases {
        let error = error_of(result);
        println!("refuse {name}: {error}");
        assert!(error.starts_with(&start), "{name}: {error}");
        assert!(error.contains(fragment), "{name}: {error}");
    }
}

#[test]
fn kit_cells() {
    println!("shipped typical Liberty: header, ebufn_1, mux2_4 and every target cell");
    let path = typical_path();
    let start = Instant::now();
    let (header, cells) = read_file(&path, &TARGETS).unwrap_or_else(|error| panic!("{error:#}"));
    println!("read {} cells of {} in {:.0?}", TARGETS.len(), path.display(), start.elapsed());

    // check each part
    let cases: [(&str, Check); 4] = [
        ("typical header", kit_header),
        ("ebufn_1", kit_ebufn_1),
        ("mux2_4", kit_mux2_4),
        ("every target cell", kit_every_target),
    ];
    for (name, check) in cases {
        println!("kit {name}");
        check(&header, &cells);
    }
}

fn kit_cell<'a>(cells: &'a [Cell], name: &str) -> &'a Cell {
    cells.iter().find(|cell| cell.name == name).unwrap()
}

fn kit_header(header: &Header, _: &[Cell]) {
    // check the units
    assert_eq!(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!(header.delay_model, "table_lookup");
    assert_eq!((header.time_unit_ns, header.cap_unit_pf), (1.0, 1.0));
    assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));

    // check the thresholds
    let thresholds = header.thresholds;
    assert_eq!([thresholds.input_rise, thresholds.input_fall], [50.0, 50.0]);
    assert_eq!([thresholds.output_rise, thresholds.output_fall], [50.0, 50.0]);
    assert_eq!([thresholds.slew_lower_rise, thresholds.slew_lower_fall], [20.0, 20.0]);
    assert_eq!([thresholds.slew_upper_rise, thresholds.slew_upper_fall], [80.0, 80.0]);
    assert_eq!(header.slew_derate, 1.0);

    // check the driver waveform
    let waveform = header.driver_waveform.as_ref().unwrap();
    assert_eq!((waveform.slews.len(), waveform.voltages.len()), (8, 3));
    assert_eq!(waveform.times.len(), 8);
    assert!(waveform.times.iter().all(|row| row.len() == 3));
    assert_eq!(waveform.name.as_deref(), Some("ramp"));

    // check the conditions and map
    assert_eq!((header.nom_process, header.nom_voltage, header.nom_temperature), (1.0, 1.8, 25.0));
    assert_eq!(header.default_operating_conditions, "tt_025C_1v80");
    assert_eq!(header.operating_conditions.len(), 1);
    assert_eq!(header.voltage_map.len(), 8);
    assert_eq!(header.voltage_map[0], ("VSS".to_string(), 0.0));
    assert_eq!(header.default_max_transition, Some(1.5));
}

fn kit_ebufn_1(_: &Header, cells: &[Cell]) {
    let cell = kit_cell(cells, "sky130_fd_sc_hd__ebufn_1");
    // check area and power pins
    assert_eq!(cell.area, 10.0096);
    assert_eq!(cell.pg_pins.len(), 4);
    let vnb = cell.pg_pins.iter().find(|pg| pg.name == "VNB").unwrap();
    assert_eq!((vnb.pg_type.as_str(), vnb.voltage_name.as_str()), ("pwell", "VNB"));
    assert_eq!(vnb.attributes, [("physical_connection".to_string(), "device_layer".to_string())]);

    // check the output arcs
    let z = cell.pin("Z").unwrap();
    assert_eq!(z.direction, Direction::Output);
    assert_eq!(z.function.as_deref(), Some("(A)"));
    assert_eq!(z.three_state.as_deref(), Some("(TE_B)"));
    let arcs: Vec<_> =
        z.timing.iter().map(|group| (group.related_pin.as_str(), group.timing_type, group.timing_sense)).collect();
    assert_eq!(
        arcs,
        [
            ("A", TimingType::Combinational, TimingSense::PositiveUnate),
            ("TE_B", TimingType::ThreeStateEnable, TimingSense::NegativeUnate),
            ("TE_B", TimingType::ThreeStateDisable, TimingSense::PositiveUnate),
        ]
    );

    // check the loads and tables
    let loads = z.power_index_2.as_ref().unwrap();
    assert_eq!((loads[0], *loads.last().unwrap()), (0.0005, 0.07599874));
    let rise = table(cell, "Z", 0, "cell_rise");
    assert_eq!(rise.template, "del_1_7_7");
    assert_eq!(rise.index_2[0], 0.0027599);
    assert_eq!((rise.index_1.len(), rise.index_2.len(), rise.values.len()), (7, 7, 7));
    assert_eq!(table(cell, "Z", 2, "rise_transition").values, [[0.0]]);
    assert!(table(cell, "Z", 2, "rise_transition").index_1.is_empty());
    assert_eq!(z.timing[2].tables.len(), 4);

    // check the data input
    let a = cell.pin("A").unwrap();
    assert_eq!(a.direction, Direction::Input);
    assert_eq!(
        (a.capacitance, a.rise_capacitance, a.fall_capacitance),
        (Some(0.001807), Some(0.001885), Some(0.00173))
    );
    assert_eq!(a.power_index_2, None);
}

fn kit_mux2_4(_: &Header, cells: &[Cell]) {
    let cell = kit_cell(cells, "sky130_fd_sc_hd__mux2_4");
    let x = cell.pin("X").unwrap();
    assert_eq!(x.function.as_deref(), Some("(A0&!S) | (A1&S)"));
    assert_eq!(x.three_state, None);
    let senses: Vec<_> =
        x.timing.iter().filter(|group| group.related_pin == "S").map(|group| group.timing_sense).collect();
    assert_eq!(senses, [TimingSense::PositiveUnate, TimingSense::NegativeUnate]);
}

fn kit_every_target(_: &Header, cells: &[Cell]) {
    assert_eq!(names(cells), TARGETS);
    for cell in cells {
        let output = cell.pins.iter().find(|pin| pin.direction == Direction::Output).unwrap();
        println!("{}: output {} with {} timing groups", cell.name, output.name, output.timing.len());
        assert!(!output.timing.is_empty());
    }
}

#[test]
fn a_cell_asked_twice_is_refused() {
    println!("read_str refuses a list that names a cell twice");
    let text = std::fs::read_to_string(small_path()).unwrap();
    let error = format!("{:#}", read_str(&text, &["tbuf_demo", "tbuf_demo"]).unwrap_err());
    assert!(error.contains("cell tbuf_demo is asked for twice"), "{error}");
}
