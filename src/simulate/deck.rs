// Testbench rendering and run commands

use crate::condition::Condition;
use crate::criterion::Criterion;
use crate::kit::{check_name, Subcircuit};
use crate::measure::{EdgeWindow, Levels, Measure, ReleaseWindow};
use crate::plan::arcs::{BenchKind, SideState};
use crate::plan::waveform::Waveform;
use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

const ARC_TEMPLATE: &str = include_str!("../../decks/arc.sp");
const ENABLE_TEMPLATE: &str = include_str!("../../decks/enable.sp");
const DISABLE_TEMPLATE: &str = include_str!("../../decks/disable.sp");
const CAPACITANCE_TEMPLATE: &str = include_str!("../../decks/capacitance.sp");
const AC_TEMPLATE: &str = include_str!("../../decks/ac_capacitance.sp");

/// Ramp time of the hold switches' controls and of the data inputs that
/// change while the driver is off
const SWITCH_RAMP: f64 = 10e-12;

/// One analysis of a run, with its commands and measurement: guts's own
/// measurement of the collected vectors, or ngspice's `meas` statements,
/// whose values are the run's values in their order
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Attempt {
    pub commands: Vec<String>,
    pub analysis: String,
    pub measure: Option<Measure>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub statements: Vec<String>,
}

/// How the cell's ports meet the testbench
#[derive(Debug, Clone)]
pub struct Wiring {
    pub inputs: Vec<String>,
    /// Pin driven by a waveform source. The other inputs get DC sources.
    pub driven: Option<String>,
    /// Source line of the driven pin ("pwl" or "ac")
    pub driven_as: &'static str,
    /// Output node that carries the load, if any
    pub output: Option<String>,
}

pub fn node(pin: &str) -> String {
    pin.to_lowercase()
}

pub fn source(pin: &str) -> String {
    format!("v_{}", pin.to_lowercase())
}

/// Name of the source current vector of a pin's source
pub fn source_current(pin: &str) -> String {
    format!("{}#branch", source(pin))
}

fn connection(port: &str) -> String {
    match port.to_uppercase().as_str() {
        "VPWR" | "VPB" | "KAPWR" => "vpwr".to_string(),
        "VGND" | "VNB" => "0".to_string(),
        _ => node(port),
    }
}

pub fn render(
    kind: BenchKind,
    model_library: &Path,
    process: &str,
    subcircuit: &Subcircuit,
    wiring: &Wiring,
    title: &[&str],
    supply: f64,
) -> Result<String> {
    // check every name
    check_name(&subcircuit.name)?;
    check_name(process)?;
    for port in &subcircuit.ports {
        check_name(port)?;
    }
    for pin in &wiring.inputs {
        check_name(pin)?;
        ensure!(
            subcircuit.ports.iter().any(|port| port == pin),
            "pin {pin} is not a port of subcircuit {}",
            subcircuit.name
        );
    }
    for word in title {
        check_name(word)?;
    }

    // check the model library path
    let library = model_library.to_str().context("model library path is not UTF-8")?;
    ensure!(!library.contains(char::is_whitespace), "model library path {library} holds a space");

    // write the input sources
    let mut sources = Vec::new();
    for pin in &wiring.inputs {
        if wiring.driven.as_deref() == Some(pin.as_str()) {
            continue;
        }
        sources.push(format!("{} {} 0 0", source(pin), node(pin)));
    }
    if let Some(pin) = &wiring.driven {
        check_name(pin)?;
        let line = match wiring.driven_as {
            "pwl" => format!("{} {} 0 pwl(0 0 1e-9 0)", source(pin), node(pin)),
            "ac" => format!("{} {} 0 dc 0 ac 1", source(pin), node(pin)),
            other => bail!("unknown source form {other}"),
        };
        sources.push(line);
    }

    // connect the ports
    let connections: Vec<String> = subcircuit.ports.iter().map(|port| connection(port)).collect();

    // fill the template fields
    let template = match kind {
        BenchKind::Arc => ARC_TEMPLATE,
        BenchKind::Enable => ENABLE_TEMPLATE,
        BenchKind::Disable => DISABLE_TEMPLATE,
        BenchKind::Capacitance => CAPACITANCE_TEMPLATE,
        BenchKind::AcCapacitance => AC_TEMPLATE,
    };
    let mut text = template.to_string();
    let fields: Vec<(&str, String)> = vec![
        ("{{cell}}", subcircuit.name.clone()),
        ("{{related}}", title.get(1).copied().unwrap_or("").to_string()),
        ("{{output}}", title.get(2).copied().unwrap_or("").to_string()),
        ("{{pin}}", title.get(1).copied().unwrap_or("").to_string()),
        ("{{model_library}}", library.to_string()),
        ("{{process}}", process.to_string()),
        ("{{subcircuit}}", subcircuit.text.trim_end().to_string()),
        ("{{supply}}", number(supply)),
        ("{{sources}}", sources.join("\n")),
        ("{{connections}}", connections.join(" ")),
        ("{{output_node}}", wiring.output.as_deref().map(node).unwrap_or_default()),
    ];
    for (field, value) in fields {
        text = text.replace(field, &value);
    }
    ensure!(!text.contains("{{"), "template {} has a field that guts does not fill", kind.name());
    Ok(text)
}

/// Format numbers that reach ngspice one way, to keep the cache keys stable
pub fn number(value: f64) -> String {
    format!("{value:.9e}")
}

/// Load in farad from a value in pF
pub fn farad(load: f64) -> f64 {
    load * 1e-12
}

/// Piecewise-linear source values
#[derive(Debug, Clone, Default)]
pub struct Pwl {
    points: Vec<(f64, f64)>,
}

impl Pwl {
    pub fn start(value: f64) -> Pwl {
        Pwl { points: vec![(0.0, value)] }
    }

    fn last(&self) -> (f64, f64) {
        *self.points.last().unwrap()
    }

    /// Hold the present value until a time, then follow an edge to a new value
    pub fn edge(&mut self, at: f64, shape: &[(f64, f64)], to: f64) -> Result<()> {
        let (time, from) = self.last();
        ensure!(at > time, "edge at {at} s does not follow the previous point at {time} s");
        self.points.push((at, from));
        for &(offset, fraction) in &shape[1..] {
            self.points.push((at + offset, from + (to - from) * fraction));
        }
        Ok(())
    }

    pub fn step(&mut self, at: f64, to: f64) -> Result<()> {
        self.edge(at, &[(0.0, 0.0), (SWITCH_RAMP, 1.0)], to)
    }

    /// Hold the present value through a time, which also makes that time a breakpoint
    pub fn hold(&mut self, at: f64) -> Result<()> {
        let (time, value) = self.last();
        ensure!(at > time, "hold to {at} s does not follow the previous point at {time} s");
        self.points.push((at, value));
        Ok(())
    }

    pub fn end(&self) -> f64 {
        self.last().0
    }

    pub fn alter(&self, source: &str) -> String {
        let values: Vec<String> = self.points.iter().flat_map(|&(time, value)| [number(time), number(value)]).collect();
        format!("alter @{source}[pwl] = [ {} ]", values.join(" "))
    }
}

/// Largest internal time step of a transient. The step is set by the circuit rather than by this
/// cap, because the testbenches tighten the step control. Delays and slews agree within 0.2 %
/// with a 1 ps step on the same run.
pub const MAX_STEP: f64 = 20e-12;

/// Largest time step of a disable run. Its delays agree with those of a 1 ps step within 0.2 % or
/// 0.08 ps, whichever is larger, for every disable candidate. The shares of 1 % and 2 % of the
/// current missed that at every cap above 1 ps and are no longer candidates.
pub const DISABLE_MAX_STEP: f64 = 10e-12;

fn common_commands(condition: &Condition, side: &SideState) -> Result<Vec<String>> {
    // set supply and side levels
    let mut commands = vec![format!("alter vsupply dc = {}", number(condition.supply))];
    for (pin, level) in side {
        check_name(pin)?;
        let value = if *level { condition.supply } else { 0.0 };
        commands.push(format!("alter {} dc = {}", source(pin), number(value)));
    }
    Ok(commands)
}

fn temperature_command(temperature: f64) -> String {
    format!("option temp = {}", number(temperature))
}

/// First estimate of the settling time after an edge. The retries double it.
fn settle_time(estimate: (f64, f64), load_pf: f64) -> f64 {
    estimate.0 + estimate.1 * load_pf
}

fn transient(stop: f64) -> String {
    capped_transient(stop, MAX_STEP)
}

fn capped_transient(stop: f64, step: f64) -> String {
    format!("tran {} {} 0 {}", number(step), number(stop), number(step))
}

/// Timing of a data arc run. The input rises, then falls once the output has settled.
pub struct ArcRun<'a> {
    pub waveform: &'a Waveform,
    pub levels: Levels,
    pub related: &'a str,
    pub output: &'a str,
    /// Output rises on the rising input (positive unate)
    pub output_follows: bool,
    /// Estimate of the time for the output to settle after an edge, as a fixed part (s) and a part
    /// for each pF of load (s/pF)
    pub settle: (f64, f64),
}

impl ArcRun<'_> {
    pub fn attempt(&self, condition: &Condition, side: &SideState, scale: f64) -> Result<Attempt> {
        // place the two edges
        let shape = self.waveform.edge(condition.slew)?;
        let ramp = shape.last().unwrap().0;
        let settle = settle_time(self.settle, condition.load) * scale;
        let first = 50e-12;
        let second = first + ramp + settle;
        let stop = second + ramp + settle;

        // drive the related pin
        let mut input = Pwl::start(0.0);
        input.edge(first, &shape, condition.supply)?;
        input.edge(second, &shape, 0.0)?;

        // set up the run
        let mut commands = common_commands(condition, side)?;
        commands.push(input.alter(&source(self.related)));
        commands.push(format!("alter cload {}", number(farad(condition.load))));
        commands.push(temperature_command(condition.temperature));

        // measure both edges
        let edges = vec![
            EdgeWindow { input_start: first, input_rises: true, output_rises: self.output_follows, end: second },
            EdgeWindow { input_start: second, input_rises: false, output_rises: !self.output_follows, end: stop },
        ];
        Ok(Attempt {
            commands,
            analysis: transient(stop),
            measure: Some(Measure::Edges {
                input: node(self.related),
                output: node(self.output),
                supply: condition.supply,
                levels: self.levels,
                edges,
            }),
            statements: Vec::new(),
        })
    }
}

/// Timing of an enable run. The driver starts off, with its data inputs at their state and the
/// output held at the other rail by a switch, so that the run starts from the operating point of a
/// driver that has sat there. The switch opens, and the enable input turns the driver on.
pub struct EnableRun<'a> {
    pub waveform: &'a Waveform,
    pub levels: Levels,
    pub enable: &'a str,
    pub output: &'a str,
    /// Level of the enable pin that turns the driver on
    pub enabled_level: bool,
    pub settle: (f64, f64),
}

impl EnableRun<'_> {
    /// `state` holds the data inputs, which drive the output high or low once it is enabled
    pub fn attempt(&self, condition: &Condition, state: &SideState, high: bool, scale: f64) -> Result<Attempt> {
        // take the edge and times
        let shape = self.waveform.edge(condition.slew)?;
        let ramp = shape.last().unwrap().0;
        let settle = settle_time(self.settle, condition.load) * scale;
        let supply = condition.supply;
        let (on, off) = if self.enabled_level { (supply, 0.0) } else { (0.0, supply) };

        // place the events
        let open = 20e-12;
        let enable_edge = 50e-12;
        let stop = enable_edge + ramp + settle;

        // drive the enable pin
        let mut enable = Pwl::start(off);
        enable.edge(enable_edge, &shape, on)?;

        // hold the output at the other rail until the switch opens
        let mut held = Pwl::start(1.0);
        held.step(open, 0.0)?;
        let (held_switch, open_switch) = if high { ("vhold_low", "vhold_high") } else { ("vhold_high", "vhold_low") };

        // set up the run
        let mut commands = common_commands(condition, state)?;
        commands.push(enable.alter(&source(self.enable)));
        commands.push(held.alter(held_switch));
        commands.push(Pwl::start(0.0).alter(open_switch));
        commands.push(format!("alter cload {}", number(farad(condition.load))));
        commands.push(temperature_command(condition.temperature));

        // measure the enabling edge
        let edges = vec![EdgeWindow {
            input_start: enable_edge,
            input_rises: self.enabled_level,
            output_rises: high,
            end: stop,
        }];
        Ok(Attempt {
            commands,
            analysis: transient(stop),
            measure: Some(Measure::Edges {
                input: node(self.enable),
                output: node(self.output),
                supply,
                levels: self.levels,
                edges,
            }),
            statements: Vec::new(),
        })
    }
}

/// Source that holds the output of a disable testbench
pub const HOLD_SOURCE: &str = "v_hold";

/// Timing of a disable run. The driver starts on, with its data inputs at their state and the
/// output held at the output threshold by an ideal source, and the enable input releases it.
pub struct DisableRun<'a> {
    pub waveform: &'a Waveform,
    pub levels: Levels,
    pub enable: &'a str,
    /// Level of the enable pin that turns the driver on
    pub enabled_level: bool,
    /// Criteria at which the output counts as released
    pub criteria: &'a [Criterion],
    /// Time for the driver to turn off after the disabling edge, in s
    pub turn_off: f64,
}

impl DisableRun<'_> {
    /// `state` holds the data inputs, which drive the output high or low before the release
    pub fn attempt(&self, condition: &Condition, state: &SideState, scale: f64) -> Result<Attempt> {
        // check the thresholds and criteria
        ensure!(
            self.levels.output_rise == self.levels.output_fall,
            "the output thresholds differ, so one held level cannot stand for both"
        );
        ensure!(!self.criteria.is_empty(), "a disable run needs a criterion");

        // take the edge and times
        let shape = self.waveform.edge(condition.slew)?;
        let ramp = shape.last().unwrap().0;
        let turn_off = self.turn_off * scale;
        let supply = condition.supply;
        let (on, off) = if self.enabled_level { (supply, 0.0) } else { (0.0, supply) };

        // place the events, the charge windows inside the analysis
        let release = 50e-12;
        let mut stop = release + ramp + turn_off;
        let input_share = if self.enabled_level { 1.0 - self.levels.input_fall } else { self.levels.input_rise };
        let half = shape
            .windows(2)
            .find(|pair| pair[1].1 >= input_share)
            .map(|pair| pair[0].0 + (input_share - pair[0].1) * (pair[1].0 - pair[0].0) / (pair[1].1 - pair[0].1))
            .context("the driver waveform never reaches the input threshold")?;
        for criterion in self.criteria {
            let Some(window) = criterion.window_ns() else { continue };
            let origin = if criterion.from_input_start() { 0.0 } else { half };
            // Leave 1 % of the window beyond its end, because the input threshold is found on samples.
            stop = stop.max(release + origin + 1.01 * window * 1e-9);
        }

        // drive the enable pin
        let mut enable = Pwl::start(on);
        enable.edge(release, &shape, off)?;

        // set up the run
        let mut commands = common_commands(condition, state)?;
        commands.push(enable.alter(&source(self.enable)));
        commands.push(format!("alter {HOLD_SOURCE} dc = {}", number(self.levels.output_rise * supply)));
        commands.push(temperature_command(condition.temperature));

        // measure the release
        let windows = vec![ReleaseWindow {
            steady_from: 0.5 * release,
            input_start: release,
            input_rises: !self.enabled_level,
            end: stop,
        }];
        Ok(Attempt {
            commands,
            analysis: capped_transient(stop, DISABLE_MAX_STEP),
            measure: Some(Measure::Release {
                input: node(self.enable),
                current: format!("{HOLD_SOURCE}#branch"),
                supply,
                levels: self.levels,
                criteria: self.criteria.to_vec(),
                windows,
            }),
            statements: Vec::new(),
        })
    }
}

/// Start of the ramp of a capacitance run
pub const CHARGE_START: f64 = 50e-12;

/// Largest time step of a capacitance run. The step control sets the step on the ramp, and the
/// window ends are breakpoints. ngspice's least step is 1e-11 of the cap, and a cap of 10 ms left
/// it too coarse for the ramp's start ("timestep too small"), while caps of 10 us to 1 ms gave
/// charges within 0.11 % of each other.
pub const CHARGE_MAX_STEP: f64 = 100e-6;

/// Timing of a capacitance run. The pin's source holds one rail, ramps to the other and holds it
/// to the end of the longest window, so that the run starts from the operating point of the start
/// level. The source's DC value is the end level, which `op` takes for the final state while the
/// transient follows the ramp.
pub struct ChargeRun<'a> {
    pub waveform: &'a Waveform,
    pub pin: &'a str,
    /// Slew of the ramp, in ns
    pub slew: f64,
    /// Window lengths from the ramp's start, in s
    pub windows: &'a [f64],
}

impl ChargeRun<'_> {
    pub fn attempt(&self, supply: f64, temperature: f64, side: &SideState, rises: bool) -> Result<Attempt> {
        // check the windows
        let shape = self.waveform.edge(self.slew)?;
        let ramp = shape.last().unwrap().0;
        let (Some(&first), Some(&last)) = (self.windows.first(), self.windows.last()) else {
            bail!("a capacitance run needs window lengths");
        };
        ensure!(first > ramp, "the first window of {first:.4e} s ends inside the ramp of {ramp:.4e} s");

        // place the ramp and the window ends
        let (from, to) = if rises { (0.0, supply) } else { (supply, 0.0) };
        let mut drive = Pwl::start(from);
        drive.edge(CHARGE_START, &shape, to)?;
        for &length in self.windows {
            drive.hold(CHARGE_START + length)?;
        }
        // End the analysis one ramp start past the last window, because the printed stop time
        // can round below the window's end.
        let stop = 2.0 * CHARGE_START + last;

        // set up the run and the final state
        let condition = Condition { supply, temperature, slew: self.slew, load: 0.0 };
        let mut commands = common_commands(&condition, side)?;
        commands.push(drive.alter(&source(self.pin)));
        commands.push(format!("alter {} dc = {}", source(self.pin), number(to)));
        commands.push(temperature_command(temperature));

        // measure the ramp's charge
        Ok(Attempt {
            commands,
            analysis: format!("tran 1e-12 {} 0 {}", number(stop), number(CHARGE_MAX_STEP)),
            measure: Some(Measure::Charge {
                current: source_current(self.pin),
                swing: supply,
                start: CHARGE_START,
                rises,
                windows: self.windows.to_vec(),
            }),
            statements: Vec::new(),
        })
    }
}

/// AC capacitance of a pin at one bias
pub fn ac_attempt(pin: &str, supply: f64, temperature: f64, bias: f64, side: &SideState) -> Result<Attempt> {
    check_name(pin)?;
    let condition = Condition { supply, temperature, slew: 0.0, load: 0.0 };
    let mut commands = common_commands(&condition, side)?;
    commands.push(format!("alter {} dc = {}", source(pin), number(bias)));
    commands.push(temperature_command(temperature));
    Ok(Attempt {
        commands,
        analysis: "ac lin 1 1e6 1e6".to_string(),
        measure: Some(Measure::Admittance { current: source_current(pin), frequency: 1e6 }),
        statements: Vec::new(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn load_is_rendered_in_farad() {
        println!("load unit: 0.0123 pF is 1.23e-14 F");
        assert!((farad(0.0123) - 1.23e-14).abs() < 1e-26);
    }

    #[test]
    fn pwl_refuses_edges_out_of_order() {
        println!("PWL edges in time order");
        let mut pwl = Pwl::start(0.0);
        pwl.step(1e-9, 1.0).unwrap();
        assert!(pwl.step(0.5e-9, 0.0).is_err());
        assert!(pwl.alter("v_a").starts_with("alter @v_a[pwl] = [ "));
    }

    #[test]
    fn each_charge_ramp_starts_from_its_own_level() {
        println!("charge runs: each ramp from its start rail, the operating point at its end rail, window ends as breakpoints");
        // A straight ramp of slew 0.12 ns spans 0.2 ns.
        let slews = vec![0.01, 1.5];
        let times = slews.iter().map(|s| vec![0.0, 0.5 * s / 0.6, s / 0.6]).collect();
        let shape = crate::liberty::DriverWaveform { name: None, slews, voltages: vec![0.0, 0.5, 1.0], times };
        let waveform = Waveform::from_header(&shape, 1.0).unwrap();
        let windows = [1e-9, 1e-6, 1e-3];
        let run = ChargeRun { waveform: &waveform, pin: "A", slew: 0.12, windows: &windows };
        let side = vec![("B".to_string(), true)];
        for (rises, from, to) in [(true, "0.000000000e0", "1.800000000e0"), (false, "1.800000000e0", "0.000000000e0")] {
            let attempt = run.attempt(1.8, 25.0, &side, rises).unwrap();
            let pwl = attempt.commands.iter().find(|command| command.starts_with("alter @v_a[pwl]")).unwrap();
            assert!(
                pwl.starts_with(&format!("alter @v_a[pwl] = [ 0.000000000e0 {from} 5.000000000e-11 {from} ")),
                "{pwl}"
            );
            assert!(pwl.ends_with(&format!("1.000000050e-3 {to} ]")), "{pwl}");
            assert!(pwl.contains(&format!("1.050000000e-9 {to} 1.000050000e-6 {to}")), "{pwl}");
            assert!(attempt.commands.contains(&format!("alter v_a dc = {to}")), "{:?}", attempt.commands);
            assert!(attempt.commands.contains(&"alter v_b dc = 1.800000000e0".to_string()));
            assert_eq!(attempt.analysis, "tran 1e-12 1.000000100e-3 0 1.000000000e-4");
            let Some(Measure::Charge { rises: measured, windows: lengths, .. }) = &attempt.measure else {
                panic!("a charge measurement")
            };
            assert_eq!((*measured, lengths.as_slice()), (rises, windows.as_slice()));
            assert_eq!(attempt.measure.as_ref().unwrap().operating_point(), Some("v_a#branch"));
        }

        println!("charge runs: a first window inside the ramp, or no window, is refused");
        let inside = ChargeRun { waveform: &waveform, pin: "A", slew: 0.12, windows: &[0.1e-9, 1e-9] };
        assert!(inside.attempt(1.8, 25.0, &side, true).is_err());
        let none = ChargeRun { waveform: &waveform, pin: "A", slew: 0.12, windows: &[] };
        assert!(none.attempt(1.8, 25.0, &side, true).is_err());
    }

    #[test]
    fn names_outside_the_rule_are_refused() {
        println!("names that reach a deck");
        let subcircuit = Subcircuit {
            name: "cell_1".into(),
            ports: vec!["A".into(), "VGND".into(), "VPWR".into(), "Z".into()],
            text: ".subckt cell_1 A VGND VPWR Z\n.ends".into(),
        };
        let wiring =
            Wiring { inputs: vec!["A".into()], driven: Some("A".into()), driven_as: "pwl", output: Some("Z".into()) };
        let library = Path::new("/models/lib.spice");

        // accept good names
        assert!(render(BenchKind::Arc, library, "tt", &subcircuit, &wiring, &["cell_1", "A", "Z"], 1.8).is_ok());

        // refuse a bad title word
        assert!(render(BenchKind::Arc, library, "tt", &subcircuit, &wiring, &["cell_1", "A;shell", "Z"], 1.8).is_err());

        // refuse a bad cell name
        let bad = Subcircuit { name: "cell 1".into(), ..subcircuit };
        assert!(render(BenchKind::Arc, library, "tt", &bad, &wiring, &["cell_1", "A", "Z"], 1.8).is_err());
    }
}
