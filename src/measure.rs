// Waveform measurement

use crate::condition::Condition;
use crate::criterion::Criterion;
use crate::plan::arcs::{Arc, SideState};
use crate::plan::sample::Set;
use crate::plan::{Characterisation, Testbench, CHARGE_RAMPS};
use crate::target::{Edge, Quantity};
use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// Version of the measurement code. It is part of every cache key, and a change here that can
/// move a result must raise it.
pub const MEASURE_VERSION: u32 = 3;

/// Share of the supply within which an output counts as settled at a rail
pub const SETTLED_FRACTION: f64 = 0.01;

/// Threshold percentages of the library, as fractions of the supply
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Levels {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

/// One input edge and the output edge that it causes. Times in seconds.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct EdgeWindow {
    pub input_start: f64,
    pub input_rises: bool,
    pub output_rises: bool,
    /// The output must cross its last slew threshold before this time
    pub end: f64,
}

/// One release of a held output by the enable input. Times in seconds.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ReleaseWindow {
    /// The driver current must be steady from this time to the input edge
    pub steady_from: f64,
    pub input_start: f64,
    pub input_rises: bool,
    /// The current must have fallen to each criterion before this time
    pub end: f64,
}

/// Least driver current, in A, that counts as a driver that is on before a release
pub const LEAST_DRIVE: f64 = 1e-6;

/// Vectors of one analysis, in the order asked for
#[derive(Debug, Clone, Default)]
pub struct Waves {
    pub names: Vec<String>,
    pub real: Vec<Vec<f64>>,
    pub imaginary: Vec<Vec<f64>>,
}

impl Waves {
    fn index(&self, name: &str) -> Result<usize> {
        self.names.iter().position(|known| known == name).with_context(|| format!("vector {name} was not collected"))
    }

    pub fn real(&self, name: &str) -> Result<&[f64]> {
        Ok(&self.real[self.index(name)?])
    }

    pub fn imaginary(&self, name: &str) -> Result<&[f64]> {
        Ok(&self.imaginary[self.index(name)?])
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub enum Measure {
    /// Delay and slew of each edge, two values an edge in ns
    Edges { input: String, output: String, supply: f64, levels: Levels, edges: Vec<EdgeWindow> },
    /// Charge drawn from the source on a pin over one ramp, less the settled current of the final
    /// state, divided by the swing. Windows of growing length (s) start at the ramp, and the
    /// values are the settled capacitance in pF and the window length in ns at which it settled.
    Charge { current: String, swing: f64, start: f64, rises: bool, windows: Vec<f64> },
    /// Disable delay of each release for each criterion, window by window, in ns: from the input
    /// threshold until the current into the source that holds the output meets the criterion
    Release {
        input: String,
        current: String,
        supply: f64,
        levels: Levels,
        criteria: Vec<Criterion>,
        windows: Vec<ReleaseWindow>,
    },
    /// Capacitance from the imaginary part of the source current of a unit AC excitation, one value
    /// in pF
    Admittance { current: String, frequency: f64 },
}

impl Measure {
    /// Vectors that the run must collect, the scale first
    pub fn vectors(&self) -> Vec<String> {
        match self {
            Measure::Edges { input, output, .. } => vec!["time".into(), input.clone(), output.clone()],
            Measure::Charge { current, .. } => vec!["time".into(), current.clone()],
            Measure::Release { input, current, .. } => vec!["time".into(), input.clone(), current.clone()],
            Measure::Admittance { current, .. } => vec!["frequency".into(), current.clone()],
        }
    }

    /// Vector read from a DC operating point of the final state before the analysis, if the
    /// measurement needs one
    pub fn operating_point(&self) -> Option<&str> {
        match self {
            Measure::Charge { current, .. } => Some(current),
            _ => None,
        }
    }
}

/// A measurement that could not be taken. `retry` marks the ones that a
/// longer transient can mend (an unsettled output or a missing crossing).
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub retry: bool,
    pub reason: String,
}

impl std::fmt::Display for Miss {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        formatter.write_str(&self.reason)
    }
}

fn miss(retry: bool, reason: String) -> Miss {
    Miss { retry, reason }
}

/// Time at which a sampled signal first crosses a level in one direction
/// after a given time, by linear interpolation between points
pub fn crossing(time: &[f64], value: &[f64], level: f64, rising: bool, after: f64) -> Option<f64> {
    // find the first crossing interval
    let start = time.partition_point(|&t| t < after).max(1);
    for index in start..time.len() {
        let (v0, v1) = (value[index - 1], value[index]);
        let crossed = if rising { v0 < level && v1 >= level } else { v0 > level && v1 <= level };
        if crossed {
            return Some(refine_crossing(time, value, index, level));
        }
    }
    None
}

/// Crossing time inside the interval that ends at `index`. It is the root of the cubic through the
/// four nearest points, found by bisection, which keeps a coarse time step accurate on a curved
/// edge. With fewer than four points, or where the cubic's values at the ends of the interval do
/// not bracket the level, the straight line between the two points is used.
fn refine_crossing(time: &[f64], value: &[f64], index: usize, level: f64) -> f64 {
    // take the straight line first
    let (t0, t1) = (time[index - 1], time[index]);
    let (v0, v1) = (value[index - 1], value[index]);
    let linear = t0 + (level - v0) * (t1 - t0) / (v1 - v0);
    if index < 2 || index + 1 >= time.len() {
        return linear;
    }

    // build the four-point cubic
    let knots = [index - 2, index - 1, index, index + 1];
    let cubic = |t: f64| -> f64 {
        let mut total = 0.0;
        for &k in &knots {
            let mut term = value[k];
            for &m in &knots {
                if m != k {
                    term *= (t - time[m]) / (time[k] - time[m]);
                }
            }
            total += term;
        }
        total
    };

    // bisect for its root
    let (mut low, mut high) = (t0, t1);
    let (mut f_low, f_high) = (cubic(low) - level, cubic(high) - level);
    if f_low.signum() == f_high.signum() && f_low != 0.0 {
        return linear;
    }
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        let f_middle = cubic(middle) - level;
        if (f_middle < 0.0) == (f_low < 0.0) {
            low = middle;
            f_low = f_middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

/// Value of a sampled signal at a time, by linear interpolation
pub fn value_at(time: &[f64], value: &[f64], at: f64) -> Option<f64> {
    // refuse a time outside
    if time.is_empty() || at < time[0] || at > time[time.len() - 1] {
        return None;
    }

    // interpolate in its interval
    let index = time.partition_point(|&t| t < at);
    if index == 0 {
        return Some(value[0]);
    }
    let (t0, t1) = (time[index - 1], time[index]);
    if t1 == t0 {
        return Some(value[index]);
    }
    Some(value[index - 1] + (at - t0) * (value[index] - value[index - 1]) / (t1 - t0))
}

/// Trapezoidal integral of a sampled signal between two times
pub fn integral(time: &[f64], value: &[f64], from: f64, to: f64) -> Option<f64> {
    // interpolate the ends
    let start = value_at(time, value, from)?;
    let end = value_at(time, value, to)?;

    // sum the inner trapezoids
    let mut total = 0.0;
    let mut previous = (from, start);
    for index in 0..time.len() {
        if time[index] <= from {
            continue;
        }
        if time[index] >= to {
            break;
        }
        total += 0.5 * (value[index] + previous.1) * (time[index] - previous.0);
        previous = (time[index], value[index]);
    }

    // add the last part
    total += 0.5 * (end + previous.1) * (to - previous.0);
    Some(total)
}

fn check_samples(time: &[f64], values: &[&[f64]]) -> Result<(), Miss> {
    // check the lengths and values
    if time.len() < 2 {
        return Err(miss(false, format!("the analysis gave {} points", time.len())));
    }
    for vector in values {
        if vector.len() != time.len() {
            return Err(miss(false, "vectors differ in length".into()));
        }
        if vector.iter().any(|v| !v.is_finite()) {
            return Err(miss(false, "a vector holds a value that is not finite".into()));
        }
    }

    // check the time order
    if time.windows(2).any(|pair| pair[1] < pair[0]) {
        return Err(miss(false, "time does not increase".into()));
    }
    Ok(())
}

/// Delay and slew of each edge, in ns
pub fn edges(
    time: &[f64],
    input: &[f64],
    output: &[f64],
    supply: f64,
    levels: &Levels,
    windows: &[EdgeWindow],
) -> Result<Vec<f64>, Miss> {
    // check the samples
    check_samples(time, &[input, output])?;
    let mut values = Vec::new();
    for (number, window) in windows.iter().enumerate() {
        let edge = number + 1;

        // require a settled start
        let start_rail = if window.output_rises { 0.0 } else { supply };
        let at_start = value_at(time, output, window.input_start)
            .ok_or_else(|| miss(false, format!("edge {edge} starts outside the analysis")))?;
        if (at_start - start_rail).abs() > SETTLED_FRACTION * supply {
            return Err(miss(
                true,
                format!(
                    "edge {edge}: output at {:.4} V when the input edge starts, not within 1 % of {:.3} V",
                    at_start, start_rail
                ),
            ));
        }

        // find the input crossing
        let input_level = if window.input_rises { levels.input_rise } else { levels.input_fall } * supply;
        let input_time = crossing(time, input, input_level, window.input_rises, window.input_start)
            .ok_or_else(|| miss(false, format!("edge {edge}: the input never crosses {input_level:.4} V")))?;

        // find the output crossings
        let (output_level, first_level, last_level) = if window.output_rises {
            (levels.output_rise, levels.slew_lower_rise, levels.slew_upper_rise)
        } else {
            (levels.output_fall, levels.slew_upper_fall, levels.slew_lower_fall)
        };
        let find = |fraction: f64| {
            crossing(time, output, fraction * supply, window.output_rises, window.input_start)
                .filter(|&t| t <= window.end)
        };
        let output_time = find(output_level);
        let first_time = find(first_level);
        let last_time = find(last_level);
        let (Some(output_time), Some(first_time), Some(last_time)) = (output_time, first_time, last_time) else {
            return Err(miss(
                true,
                format!("edge {edge}: the output does not cross its thresholds before {:.4e} s", window.end),
            ));
        };

        // take delay and slew
        values.push((output_time - input_time) * 1e9);
        // Liberty takes the table value times the derate as the time between the trip points
        values.push((last_time - first_time) / levels.slew_derate * 1e9);
    }
    Ok(values)
}

/// Disable delays of each release for each criterion, in ns. The current is signed, so a share of
/// the current is met where the current's ratio to its value before the edge falls through it.
pub fn releases(
    time: &[f64],
    input: &[f64],
    current: &[f64],
    supply: f64,
    levels: &Levels,
    criteria: &[Criterion],
    windows: &[ReleaseWindow],
) -> Result<Vec<f64>, Miss> {
    check_samples(time, &[input, current])?;
    let mut values = Vec::new();
    for (number, window) in windows.iter().enumerate() {
        let release = number + 1;

        // take the current before the edge
        let outside = || miss(false, format!("release {release} lies outside the analysis"));
        let before = value_at(time, current, window.input_start).ok_or_else(outside)?;
        let earlier = value_at(time, current, window.steady_from).ok_or_else(outside)?;
        if before.abs() < LEAST_DRIVE {
            return Err(miss(false, format!("release {release}: the driver carries {before:.3e} A, so it is not on")));
        }
        if (before - earlier).abs() > SETTLED_FRACTION * before.abs() {
            return Err(miss(
                true,
                format!("release {release}: the driver current moves from {earlier:.4e} A to {before:.4e} A before the edge"),
            ));
        }

        // find the input crossing
        let input_level = if window.input_rises { levels.input_rise } else { levels.input_fall } * supply;
        let input_time = crossing(time, input, input_level, window.input_rises, window.input_start)
            .ok_or_else(|| miss(false, format!("release {release}: the input never crosses {input_level:.4} V")))?;

        // meet each criterion
        for &criterion in criteria {
            let released = match criterion {
                Criterion::Current(share) => {
                    let level = share * before;
                    let found =
                        crossing(time, current, level, before < 0.0, window.input_start).filter(|&t| t <= window.end);
                    found.ok_or_else(|| {
                        miss(
                            true,
                            format!(
                                "release {release}: the current does not fall to {:.0} % of {before:.4e} A before {:.4e} s",
                                share * 100.0,
                                window.end
                            ),
                        )
                    })?
                }
                Criterion::Charge { charge, window_ns } => {
                    charge_time(time, current, before, input_time, charge, window_ns * 1e-9)
                        .map_err(|error| miss(error.retry, format!("release {release}: {}", error.reason)))?
                }
                Criterion::StartCharge { start_charge, window_ns } => {
                    charge_time(time, current, before, window.input_start, start_charge, window_ns * 1e-9)
                        .map_err(|error| miss(error.retry, format!("release {release}: {}", error.reason)))?
                }
            };
            values.push((released - input_time) * 1e9);
        }
    }
    Ok(values)
}

/// Time at which the charge delivered since `start`, less the settled current times the time,
/// reaches `share` of its total over a window of `length` s. The settled current is the current at
/// the window's end, and over the last tenth of the window the current must stay within 1 % of
/// its fall from `before` to that value.
pub fn charge_time(
    time: &[f64],
    current: &[f64],
    before: f64,
    start: f64,
    share: f64,
    length: f64,
) -> Result<f64, Miss> {
    // take the settled current
    let end = start + length;
    let settled = value_at(time, current, end)
        .ok_or_else(|| miss(true, format!("the charge window ends at {end:.4e} s, after the analysis")))?;
    let fall = before - settled;
    let tail_from = end - 0.1 * length;
    let first_tail = time.partition_point(|&t| t < tail_from);
    let tail = current[first_tail..].iter().zip(&time[first_tail..]).filter(|(_, &t)| t <= end);
    for (value, &at) in tail {
        if (value - settled).abs() > SETTLED_FRACTION * fall.abs() {
            return Err(miss(
                false,
                format!(
                    "the current is {value:.4e} A at {at:.4e} s, not within 1 % of its fall from {before:.4e} A to the {settled:.4e} A it has at the end of the charge window"
                ),
            ));
        }
    }

    // integrate the current above the settled one
    let mut times = vec![start];
    let mut excess = vec![
        value_at(time, current, start)
            .ok_or_else(|| miss(false, "the charge window starts outside the analysis".into()))?
            - settled,
    ];
    for (&at, &value) in time.iter().zip(current) {
        if at > start && at < end {
            times.push(at);
            excess.push(value - settled);
        }
    }
    times.push(end);
    excess.push(0.0);
    let mut charge = vec![0.0];
    for index in 1..times.len() {
        let step = 0.5 * (excess[index] + excess[index - 1]) * (times[index] - times[index - 1]);
        charge.push(charge[index - 1] + step);
    }

    // find the share of the total
    let total = charge[charge.len() - 1];
    if total == 0.0 || total.signum() != fall.signum() {
        return Err(miss(
            false,
            format!("the charge over the window is {total:.4e} C, which does not flow the way the current falls"),
        ));
    }
    let ratio: Vec<f64> = charge.iter().map(|value| value / total).collect();
    crossing(&times, &ratio, share, true, start)
        .ok_or_else(|| miss(false, format!("the charge never reaches {:.0} % of its total", share * 100.0)))
}

/// Share of the charge by which two window lengths may differ for the charge to count as settled
pub const SETTLED_SHARE: f64 = 0.001;

/// Share of their mean by which the settled rising and falling ramps of a state may differ
pub const RAMP_AGREEMENT: f64 = 0.01;

/// Refusal of a ramp whose charge runs against it, as a conducting driver's does
pub const WRONG_WAY_TEXT: &str = "the charge flows the wrong way for the ramp";

/// Integral of a sampled current over a span, each sample standing for the step that ends at it.
/// It is the charge that backward Euler steps deliver, which a trapezoid would misstate at every
/// corner of the ramp.
pub fn step_integral(time: &[f64], value: &[f64], from: f64, to: f64) -> Option<f64> {
    // refuse a span outside
    if time.is_empty() || from < time[0] || to > time[time.len() - 1] || to < from {
        return None;
    }

    // sum the overlap of every step
    let mut total = 0.0;
    for index in 1..time.len() {
        let (low, high) = (time[index - 1].max(from), time[index].min(to));
        if high > low {
            total += value[index] * (high - low);
        }
    }
    Some(total)
}

/// A window length in ns, rounded to a millionth of a ns so that lengths read as configured
fn nanoseconds(length: f64) -> f64 {
    (length * 1e15).round() / 1e6
}

/// Settled capacitance of one ramp in pF, and the window length in ns at which it settled. Each
/// window starts at the ramp, and the current of the final state's operating point is subtracted
/// over it. The run must take backward Euler steps, whose charge `step_integral` sums exactly. A
/// length counts as settled where the charge of the length before it and of every longer length
/// lies within `SETTLED_SHARE` of its own, because a charge can stay flat over a decade and still
/// move later.
pub fn charge(
    time: &[f64],
    current: &[f64],
    settled: f64,
    swing: f64,
    start: f64,
    rises: bool,
    windows: &[f64],
) -> Result<Vec<f64>, Miss> {
    // check the samples and settings
    check_samples(time, &[current])?;
    if !settled.is_finite() {
        return Err(miss(false, format!("the operating point current {settled} A is not finite")));
    }
    if windows.len() < 2 || windows.windows(2).any(|pair| pair[1] <= pair[0]) || windows[0] <= 0.0 {
        return Err(miss(false, format!("the window lengths {windows:?} s do not grow from above zero")));
    }

    // integrate the current above the settled one
    let excess: Vec<f64> = current.iter().map(|value| value - settled).collect();
    let sign = if rises { -1.0 } else { 1.0 };
    let mut readings = Vec::new();
    for &length in windows {
        let charge = step_integral(time, &excess, start, start + length)
            .ok_or_else(|| miss(false, format!("the window of {:.4e} s lies outside the analysis", length)))?;
        readings.push(sign * charge / swing);
    }
    let figures = || {
        windows
            .iter()
            .zip(&readings)
            .map(|(length, reading)| format!("{:.6} fF at {} ns", reading * 1e15, nanoseconds(*length)))
            .collect::<Vec<_>>()
            .join(", ")
    };
    if readings.iter().any(|&reading| reading <= 0.0) {
        return Err(miss(false, format!("{WRONG_WAY_TEXT}: {}", figures())));
    }

    // take the first settled length
    for index in 1..readings.len() {
        let reading = readings[index];
        if readings[index - 1..].iter().all(|other| (other - reading).abs() < SETTLED_SHARE * reading) {
            return Ok(vec![reading * 1e12, nanoseconds(windows[index])]);
        }
    }
    Err(miss(
        false,
        format!("the charge does not settle within {} % by the last window: {}", SETTLED_SHARE * 100.0, figures()),
    ))
}

/// Capacitance from one AC point, in pF
pub fn admittance(frequency: &[f64], imaginary: &[f64], at: f64) -> Result<Vec<f64>, Miss> {
    let index = frequency
        .iter()
        .position(|f| ((f - at) / at).abs() < 1e-9)
        .ok_or_else(|| miss(false, format!("the AC analysis has no point at {at} Hz")))?;
    let capacitance = imaginary[index].abs() / (2.0 * std::f64::consts::PI * at);
    Ok(vec![capacitance * 1e12])
}

/// Values of a measurement from the analysis's vectors, and from the operating point's where the
/// measurement needs one
pub fn apply(
    measure: &Measure,
    waves: &Waves,
    operating_point: Option<&Waves>,
) -> Result<std::result::Result<Vec<f64>, Miss>> {
    Ok(match measure {
        Measure::Edges { input, output, supply, levels, edges: windows } => edges(
            waves.real("time")?,
            waves.real(&input.to_lowercase())?,
            waves.real(&output.to_lowercase())?,
            *supply,
            levels,
            windows,
        ),
        Measure::Release { input, current, supply, levels, criteria, windows } => releases(
            waves.real("time")?,
            waves.real(&input.to_lowercase())?,
            waves.real(&current.to_lowercase())?,
            *supply,
            levels,
            criteria,
            windows,
        ),
        Measure::Charge { current, swing, start, rises, windows } => {
            // read the final state's current
            let name = current.to_lowercase();
            let point = operating_point.context("the charge needs the final state's operating point")?;
            let settled = match point.real(&name)? {
                [value] => *value,
                values => bail!("the operating point gave {} values of {name}", values.len()),
            };
            charge(waves.real("time")?, waves.real(&name)?, settled, *swing, *start, *rises, windows)
        }
        Measure::Admittance { current, frequency } => {
            admittance(waves.real("frequency")?, waves.imaginary(&current.to_lowercase())?, *frequency)
        }
    })
}

/// Answer of one run, its values or why it failed
pub type Answer = std::result::Result<Vec<f64>, String>;

/// Values of an arc at one condition by target
pub type ArcValues = BTreeMap<(Edge, Quantity), f64>;

/// Slowest side state of each delay and each slew. The slew is the largest
/// of the states rather than that of the slowest delay, because the state
/// that is slowest changes across the range and its slew would step there.
/// A failed state fails the condition, because the slowest is then unknown.
pub fn slowest(arc: &Arc, answers: &[Answer]) -> std::result::Result<ArcValues, String> {
    // keep each target's largest
    let mut best: ArcValues = BTreeMap::new();
    if answers.len() != arc.states.len() {
        return Err(format!("{} answers for {} states", answers.len(), arc.states.len()));
    }
    for (answer, states) in answers.iter().zip(&arc.states) {
        let values = answer.as_ref().map_err(|error| error.clone())?;
        let split = arc.split(states, values).map_err(|error| format!("{error:#}"))?;
        for (target, value) in split {
            let entry = best.entry(target).or_insert(value);
            *entry = entry.max(value);
        }
    }

    // refuse when nothing was simulated
    if best.len() != arc.key.targets().len() {
        return Err("no side state was simulated".to_string());
    }
    Ok(best)
}

/// Values of an arc at each condition, from runs ordered condition by
/// condition with every side state of the arc at each
pub fn arc_values(arc: &Arc, answers: &[Answer]) -> Result<Vec<std::result::Result<ArcValues, String>>> {
    let states = arc.states.len();
    ensure!(
        states > 0 && answers.len() % states == 0,
        "{} answers do not fill {states} side states a condition",
        answers.len()
    );
    Ok(answers.chunks(states).map(|chunk| slowest(arc, chunk)).collect())
}

/// One condition of an arc's data set, with its set and the values measured there or why they
/// could not be
#[derive(Debug, Clone)]
pub struct Row {
    pub set: Set,
    pub condition: Condition,
    pub values: std::result::Result<ArcValues, String>,
}

/// Rows of an arc from its answers, in the order of its conditions
pub fn rows(arc: &Arc, sets: &[Set], conditions: &[Condition], answers: &[Answer]) -> Result<Vec<Row>> {
    // check the counts
    ensure!(sets.len() == conditions.len(), "{} sets for {} conditions", sets.len(), conditions.len());
    let values = arc_values(arc, answers)?;
    ensure!(values.len() == conditions.len(), "{} measured conditions for {} planned", values.len(), conditions.len());

    // pair sets, conditions and values
    Ok(sets
        .iter()
        .zip(conditions)
        .zip(values)
        .map(|((set, condition), values)| Row { set: *set, condition: *condition, values })
        .collect())
}

/// Write an arc's data set as CSV, a failed condition with its reason
pub fn write_data(path: &Path, generated: &str, targets: &[(Edge, Quantity)], rows: &[Row]) -> Result<()> {
    // write the header
    let mut text = format!("# {generated}\nset,supply,temperature,slew,load");
    for (edge, quantity) in targets {
        text.push_str(&format!(",{}_{}", edge.name(), quantity.name()));
    }
    text.push_str(",status\n");

    // write a line a condition
    for row in rows {
        let c = &row.condition;
        text.push_str(&format!("{},{},{},{:.9e},{:.9e}", row.set.name(), c.supply, c.temperature, c.slew, c.load));
        match &row.values {
            Ok(values) => {
                for target in targets {
                    text.push_str(&format!(",{:.9e}", values[target]));
                }
                text.push_str(",ok\n");
            }
            Err(error) => {
                text.push_str(&",".repeat(targets.len()));
                text.push_str(&format!(",failed: {}\n", error.replace([',', '\n'], ";")));
            }
        }
    }

    // write the file
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}

/// Pin capacitances of each cell at each corner, by pin
pub type Capacitances = BTreeMap<String, BTreeMap<String, BTreeMap<String, PinCapacitance>>>;

/// Everything measured for `guts run`, with the rows of each planned arc in the plan's order and
/// the pin capacitances
#[derive(Debug)]
pub struct Measured {
    pub rows: Vec<Vec<Row>>,
    pub capacitances: Capacitances,
}

/// Measure the answers of a characterisation, writing each arc's data set
/// under build/data
pub fn characterisation(
    work: &Characterisation,
    answers: &[Vec<Answer>],
    build: &Path,
    generated: &str,
) -> Result<Measured> {
    // split arc and capacitance answers
    ensure!(
        answers.len() == work.testbenches.len(),
        "{} answers for {} testbenches",
        answers.len(),
        work.testbenches.len()
    );
    let (arc_answers, capacitance_answers) = answers.split_at(work.arcs.len());
    let mut measured = Measured { rows: Vec::new(), capacitances: BTreeMap::new() };

    // measure and store each arc
    let mut failures = Vec::new();
    for (item, answers) in work.arcs.iter().zip(arc_answers) {
        let rows = rows(&item.arc, &item.sets, &item.conditions, answers)?;
        let path = build.join("data").join(&item.cell).join(format!("{}.csv", item.arc.key.name()));
        write_data(&path, generated, item.arc.key.targets(), &rows)?;
        for row in &rows {
            if let Err(error) = &row.values {
                failures.push(format!("{} {} at {}: {error}", item.cell, item.arc.key.name(), row.condition));
            }
        }
        measured.rows.push(rows);
    }

    // measure the pin capacitances
    let mut ramps = format!("# {generated}\ncell,corner,pin,state,ramp,capacitance_pf,settled_ns,status\n");
    for (item, answers) in work.capacitances.iter().zip(capacitance_answers) {
        let what = format!("{} pin {} at {}", item.cell, item.pin, item.corner);
        let Testbench::Charge { states, .. } = &item.testbench else {
            bail!("{what} is not measured by a charge testbench");
        };

        // list every ramp
        let runs = states.iter().flat_map(|state| [(state, "rising"), (state, "falling")]);
        for ((state, ramp), answer) in runs.zip(answers) {
            let start = format!("{},{},{},{},{ramp}", item.cell, item.corner, item.pin, state_text(state));
            match answer {
                Ok(values) if values.len() == 2 => {
                    ramps.push_str(&format!("{start},{:.9e},{},ok\n", values[0], values[1]))
                }
                Ok(values) => ramps.push_str(&format!("{start},,,failed: {} values\n", values.len())),
                Err(error) => ramps.push_str(&format!("{start},,,failed: {}\n", error.replace([',', '\n'], ";"))),
            }
        }
        match pin_capacitance(&what, states, answers) {
            Ok(value) => {
                let cell = measured.capacitances.entry(item.cell.clone()).or_default();
                cell.entry(item.corner.clone()).or_default().insert(item.pin.clone(), value);
            }
            Err(error) => failures.push(format!("{error:#}")),
        }
    }

    // write the ramps
    let folder = build.join("data");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join("capacitance.csv"), ramps)?;

    // Stop on a failed run, and remove the libraries of an earlier run so
    // that none is taken for this one. The failed runs are not cached, so
    // the next run simulates them again.
    if !failures.is_empty() {
        let folder = build.join("report");
        std::fs::create_dir_all(&folder)?;
        std::fs::write(folder.join("failed.txt"), failures.join("\n") + "\n")?;
        let liberty = build.join("liberty");
        if liberty.is_dir() {
            std::fs::remove_dir_all(&liberty).with_context(|| format!("removing {}", liberty.display()))?;
        }
        for failure in &failures {
            eprintln!("guts: failed: {failure}");
        }
        bail!(
            "{} runs failed (listed in {}), so no model or Liberty was written; run the same command again to simulate them again",
            failures.len(),
            folder.join("failed.txt").display()
        );
    }

    // drop the list of an earlier failed run
    let stale = build.join("report").join("failed.txt");
    if stale.exists() {
        std::fs::remove_file(&stale).with_context(|| format!("removing {}", stale.display()))?;
    }
    Ok(measured)
}

/// Charge capacitances of a pin in pF, one reading a state of the other inputs
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct PinCapacitance {
    pub states: Vec<StateCapacitance>,
}

/// Charge over each ramp of one run divided by the swing
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct StateCapacitance {
    /// Levels of the other inputs during the run
    pub inputs: BTreeMap<String, bool>,
    pub rising_ramp: f64,
    pub falling_ramp: f64,
}

impl StateCapacitance {
    /// Mean of the two ramps
    pub fn mean(&self) -> f64 {
        0.5 * (self.rising_ramp + self.falling_ramp)
    }
}

impl PinCapacitance {
    /// Mean of the two ramps of the largest state. It is the Liberty capacitance of every pin, and
    /// the Z capacitance of a tri-state output.
    pub fn largest_state(&self) -> f64 {
        self.states.iter().map(StateCapacitance::mean).fold(f64::NAN, f64::max)
    }

    /// Largest rising-ramp reading over the states, the rise_capacitance of an input
    pub fn rising_ramp(&self) -> f64 {
        self.states.iter().map(|state| state.rising_ramp).fold(f64::NAN, f64::max)
    }

    /// Largest falling-ramp reading over the states, the fall_capacitance of an input
    pub fn falling_ramp(&self) -> f64 {
        self.states.iter().map(|state| state.falling_ramp).fold(f64::NAN, f64::max)
    }
}

/// Capacitances of a pin over its states from two runs a state, the rising ramp and then the
/// falling ramp, each giving its settled capacitance and settling length. A state whose ramps
/// differ by more than `RAMP_AGREEMENT` of their mean is refused, because a settled state stores
/// the same charge both ways.
pub fn pin_capacitance(what: &str, states: &[SideState], answers: &[Answer]) -> Result<PinCapacitance> {
    ensure!(
        answers.len() == CHARGE_RAMPS.len() * states.len(),
        "{what}: {} answers for the two ramps of {} states",
        answers.len(),
        states.len()
    );
    ensure!(!answers.is_empty(), "{what} has no capacitance run");

    // keep each state's two ramps
    let mut kept = PinCapacitance::default();
    for (state, pair) in states.iter().zip(answers.chunks(CHARGE_RAMPS.len())) {
        let mut ramps = Vec::new();
        for (ramp, answer) in ["rising", "falling"].iter().zip(pair) {
            let levels = state_text(state);
            let values = answer
                .as_ref()
                .map_err(|error| anyhow::anyhow!("{what} with {levels}: {ramp} ramp run failed: {error}"))?;
            ensure!(values.len() == 2, "{what} with {levels}: {ramp} ramp run gave {} values", values.len());
            ensure!(
                values[0].is_finite() && values[0] > 0.0,
                "{what} with {levels}: {ramp} ramp gave a capacitance of {} pF",
                values[0]
            );
            ramps.push(values[0]);
        }
        let reading =
            StateCapacitance { inputs: state.iter().cloned().collect(), rising_ramp: ramps[0], falling_ramp: ramps[1] };

        // refuse ramps that disagree
        let difference = (reading.rising_ramp - reading.falling_ramp).abs() / reading.mean();
        ensure!(
            difference <= RAMP_AGREEMENT,
            "{what} with {}: the settled rising ramp gives {:.6} fF and the falling ramp {:.6} fF, {:.3} % apart, more than {} %",
            state_text(state),
            reading.rising_ramp * 1e3,
            reading.falling_ramp * 1e3,
            difference * 100.0,
            RAMP_AGREEMENT * 100.0
        );
        kept.states.push(reading);
    }
    Ok(kept)
}

/// Levels of a state as `A=1 TE_B=0`, or `no other input`
pub fn state_text(state: &SideState) -> String {
    if state.is_empty() {
        return "no other input".to_string();
    }
    state.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

/// AC capacitance in pF averaged over the biases of each state, the largest state kept. The
/// answers hold `biases` runs a state.
pub fn ac_capacitance(what: &str, answers: &[Answer], biases: usize) -> Result<f64> {
    ensure!(
        biases > 0 && answers.len() % biases == 0,
        "{what}: {} AC answers do not fill {biases} biases a state",
        answers.len()
    );

    // keep the largest state mean
    let mut largest: Option<f64> = None;
    for chunk in answers.chunks(biases) {
        let mut total = 0.0;
        for answer in chunk {
            let values = answer.as_ref().map_err(|error| anyhow::anyhow!("{what} AC run failed: {error}"))?;
            total += values.first().context("an AC run gave no value")?;
        }
        let mean = total / biases as f64;
        largest = Some(largest.map_or(mean, |known: f64| known.max(mean)));
    }
    largest.with_context(|| format!("{what}: no AC state was simulated"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn levels() -> Levels {
        Levels {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.2,
            slew_upper_rise: 0.8,
            slew_lower_fall: 0.2,
            slew_upper_fall: 0.8,
            slew_derate: 1.0,
        }
    }

    /// Piecewise-linear waveform sampled every step
    fn ramp(points: &[(f64, f64)], step: f64, stop: f64) -> (Vec<f64>, Vec<f64>) {
        // sample on a fixed step
        let count = (stop / step).round() as usize;
        let time: Vec<f64> = (0..=count).map(|k| k as f64 * step).collect();
        let knots_time: Vec<f64> = points.iter().map(|p| p.0).collect();
        let knots_value: Vec<f64> = points.iter().map(|p| p.1).collect();

        // follow the knots
        let value = time
            .iter()
            .map(|&t| {
                if t <= knots_time[0] {
                    knots_value[0]
                } else if t >= *knots_time.last().unwrap() {
                    *knots_value.last().unwrap()
                } else {
                    value_at(&knots_time, &knots_value, t).unwrap()
                }
            })
            .collect();
        (time, value)
    }

    #[test]
    fn crossing_interpolates_between_points() {
        println!("crossing on a straight line, and on a parabola sampled coarsely");
        // cross a straight line
        let time = [0.0, 1.0, 2.0, 3.0];
        let value = [0.0, 0.4, 0.8, 1.2];
        let t = crossing(&time, &value, 0.6, true, 0.0).unwrap();
        assert!((t - 1.5).abs() < 1e-12);
        assert!(crossing(&time, &value, 0.6, false, 0.0).is_none());
        assert!(crossing(&time, &value, 0.6, true, 2.5).is_none());

        // For v = t^2 the exact crossing of 2.25 is 1.5, and a straight line gives 1.4167.
        let time = [0.0, 1.0, 2.0, 3.0, 4.0];
        let value: Vec<f64> = time.iter().map(|t| t * t).collect();
        let t = crossing(&time, &value, 2.25, true, 0.0).unwrap();
        assert!((t - 1.5).abs() < 1e-9, "{t}");

        // The last interval has no fourth point and takes the straight line.
        let t = crossing(&time, &value, 12.25, true, 0.0).unwrap();
        assert!((t - (3.0 + 3.25 / 7.0)).abs() < 1e-12, "{t}");
    }

    #[test]
    fn delay_and_slew_of_two_edges() {
        println!("delay and slew against a hand calculation");
        // The input rises 1.0 to 1.1 ns and falls 5.0 to 5.1 ns. The output rises 1.2 to 1.6 ns
        // and falls 5.3 to 5.5 ns.
        let supply = 1.8;
        let (time, input) =
            ramp(&[(0.0, 0.0), (1e-9, 0.0), (1.1e-9, supply), (5e-9, supply), (5.1e-9, 0.0)], 1e-12, 8e-9);
        let (_, output) =
            ramp(&[(0.0, 0.0), (1.2e-9, 0.0), (1.6e-9, supply), (5.3e-9, supply), (5.5e-9, 0.0)], 1e-12, 8e-9);
        let windows = [
            EdgeWindow { input_start: 1e-9, input_rises: true, output_rises: true, end: 5e-9 },
            EdgeWindow { input_start: 5e-9, input_rises: false, output_rises: false, end: 8e-9 },
        ];
        let values = edges(&time, &input, &output, supply, &levels(), &windows).unwrap();

        // On the rise the input is at 50 % at 1.05 ns, the output at 1.4 ns, and 20-80 % takes 0.24 ns.
        assert!((values[0] - 0.35).abs() < 1e-6, "rise delay {}", values[0]);
        assert!((values[1] - 0.24).abs() < 1e-6, "rise slew {}", values[1]);

        // On the fall the input is at 50 % at 5.05 ns, the output at 5.4 ns, and 80-20 % takes 0.12 ns.
        assert!((values[2] - 0.35).abs() < 1e-6, "fall delay {}", values[2]);
        assert!((values[3] - 0.12).abs() < 1e-6, "fall slew {}", values[3]);

        // refuse a swapped output sense
        let swapped = [EdgeWindow { output_rises: false, ..windows[0].clone() }];
        assert!(edges(&time, &input, &output, supply, &levels(), &swapped).is_err());
    }

    #[test]
    fn slew_is_the_trip_time_over_the_derate() {
        println!("slew at a derate of 0.5: 30-70 % over 0.16 ns gives 0.32 ns");
        // output rises over 0.4 ns, so 30 % to 70 % takes 0.16 ns, which a derate of 0.5 writes as 0.32 ns
        let supply = 1.8;
        let (time, input) = ramp(&[(0.0, 0.0), (1e-9, 0.0), (1.1e-9, supply)], 1e-12, 4e-9);
        let (_, output) = ramp(&[(0.0, 0.0), (1.2e-9, 0.0), (1.6e-9, supply)], 1e-12, 4e-9);
        let derated = Levels { slew_lower_rise: 0.3, slew_upper_rise: 0.7, slew_derate: 0.5, ..levels() };
        let window = EdgeWindow { input_start: 1e-9, input_rises: true, output_rises: true, end: 4e-9 };
        let values = edges(&time, &input, &output, supply, &derated, &[window]).unwrap();
        assert!((values[1] - 0.32).abs() < 1e-6, "slew {}", values[1]);
        assert!((values[0] - 0.35).abs() < 1e-6, "delay {}", values[0]);
    }

    #[test]
    fn unsettled_output_asks_for_a_retry() {
        println!("settling limit of 1 % of the supply");
        let supply = 1.0;
        let windows =
            |start: f64| [EdgeWindow { input_start: start, input_rises: false, output_rises: false, end: 9e-9 }];

        // Hold the output at 0.989 V, just past the 1 % limit.
        for (level, settled) in [(0.989, false), (0.991, true)] {
            let (time, input) = ramp(&[(0.0, 1.0), (2e-9, 1.0), (2.1e-9, 0.0)], 1e-12, 9e-9);
            let (_, output) = ramp(&[(0.0, level), (2.2e-9, level), (2.6e-9, 0.0)], 1e-12, 9e-9);
            let result = edges(&time, &input, &output, supply, &levels(), &windows(2e-9));
            match (settled, result) {
                (true, Ok(_)) => {}
                (false, Err(miss)) => assert!(miss.retry, "{miss}"),
                (expected, other) => panic!("level {level}: expected settled {expected}, got {other:?}"),
            }
        }
    }

    #[test]
    fn late_crossing_asks_for_a_retry() {
        println!("output that crosses after the window ends");
        let (time, input) = ramp(&[(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.0)], 1e-12, 4e-9);
        let (_, output) = ramp(&[(0.0, 0.0), (1.2e-9, 0.0), (3.5e-9, 1.0)], 1e-12, 4e-9);
        let window = EdgeWindow { input_start: 1e-9, input_rises: true, output_rises: true, end: 3e-9 };
        let miss = edges(&time, &input, &output, 1.0, &levels(), &[window]).unwrap_err();
        assert!(miss.retry);
    }

    #[test]
    fn release_delays_against_a_hand_calculation() {
        println!("release: current into the hold source falls linearly from -100 uA to 0 over 1.0 to 1.4 ns");
        // The input rises 0.9 to 1.1 ns, so it crosses 50 % at 1.0 ns. The current is at -100 uA
        // until 1.0 ns and reaches 0 at 1.4 ns: 5 % of it at 1.38 ns, 50 % at 1.2 ns.
        let (time, input) = ramp(&[(0.0, 0.0), (0.9e-9, 0.0), (1.1e-9, 1.0)], 1e-12, 3e-9);
        let (_, current) = ramp(&[(0.0, -1e-4), (1.0e-9, -1e-4), (1.4e-9, 0.0)], 1e-12, 3e-9);
        let window = ReleaseWindow { steady_from: 0.2e-9, input_start: 0.9e-9, input_rises: true, end: 3e-9 };
        let values = releases(
            &time,
            &input,
            &current,
            1.0,
            &levels(),
            &[Criterion::Current(0.05), Criterion::Current(0.5)],
            &[window.clone()],
        )
        .unwrap();
        assert!((values[0] - 0.38).abs() < 1e-6, "5 % at {} ns, not 0.38 ns", values[0]);
        assert!((values[1] - 0.20).abs() < 1e-6, "50 % at {} ns, not 0.20 ns", values[1]);

        println!("release: a positive current, and a current that falls before the input's 50 % point");
        // +100 uA falling to 0 over 0.9 to 1.0 ns: 50 % at 0.95 ns, 0.05 ns before the input's 50 %.
        let (_, early) = ramp(&[(0.0, 1e-4), (0.9e-9, 1e-4), (1.0e-9, 0.0)], 1e-12, 3e-9);
        let values =
            releases(&time, &input, &early, 1.0, &levels(), &[Criterion::Current(0.5)], &[window.clone()]).unwrap();
        assert!((values[0] + 0.05).abs() < 1e-6, "50 % at {} ns, not -0.05 ns", values[0]);

        println!("release: a current that moves before the edge asks for a retry");
        let (_, moving) = ramp(&[(0.0, -2e-4), (0.8e-9, -1e-4), (1.4e-9, 0.0)], 1e-12, 3e-9);
        let miss = releases(&time, &input, &moving, 1.0, &levels(), &[Criterion::Current(0.05)], &[window.clone()])
            .unwrap_err();
        assert!(miss.retry, "{miss}");

        println!("release: a current 1 % of itself above the steady limit passes, 1 % past it retries");
        let (_, drift_in) = ramp(&[(0.0, -1e-4), (0.2e-9, -1e-4), (0.9e-9, -1.0099e-4), (1.4e-9, 0.0)], 1e-12, 3e-9);
        assert!(
            releases(&time, &input, &drift_in, 1.0, &levels(), &[Criterion::Current(0.05)], &[window.clone()]).is_ok()
        );
        let (_, drift_out) = ramp(&[(0.0, -1e-4), (0.2e-9, -1e-4), (0.9e-9, -1.0102e-4), (1.4e-9, 0.0)], 1e-12, 3e-9);
        assert!(
            releases(&time, &input, &drift_out, 1.0, &levels(), &[Criterion::Current(0.05)], &[window.clone()])
                .unwrap_err()
                .retry
        );

        println!("release: a current that never falls to the criterion before the window ends asks for a retry");
        let (_, slow) = ramp(&[(0.0, -1e-4), (1.0e-9, -1e-4), (4.0e-9, 0.0)], 1e-12, 3e-9);
        assert!(
            releases(&time, &input, &slow, 1.0, &levels(), &[Criterion::Current(0.05)], &[window.clone()])
                .unwrap_err()
                .retry
        );

        println!("release: a driver under 1 uA is no driver that is on, and fails");
        let (_, off) = ramp(&[(0.0, -0.9e-6), (1.0e-9, -0.9e-6), (1.4e-9, 0.0)], 1e-12, 3e-9);
        assert!(
            !releases(&time, &input, &off, 1.0, &levels(), &[Criterion::Current(0.05)], &[window.clone()])
                .unwrap_err()
                .retry
        );

        println!("release: a garbled current fails");
        let mut garbled = current.clone();
        garbled[10] = f64::NAN;
        assert!(
            !releases(&time, &input, &garbled, 1.0, &levels(), &[Criterion::Current(0.05)], &[window])
                .unwrap_err()
                .retry
        );
    }

    #[test]
    fn charge_criterion_against_a_hand_calculation() {
        println!("charge: current falls linearly from -100 uA to a settled -10 uA over 1.0 to 1.4 ns");
        // The input crosses 50 % at 1.0 ns. Above the settled -10 uA the current is
        // -90 uA (1 - s / 0.4 ns) for s = t - 1.0 ns, so the excess charge is -90 uA (s - s^2 / 0.8 ns)
        // and its total -18 fC at 0.4 ns. Half of it is reached where s^2 - 0.8 s + 0.08 = 0, at
        // s = 0.4 - sqrt(0.08) = 0.1171573 ns, and 90 % at s = 0.4 - sqrt(0.016) = 0.2735089 ns.
        let (time, input) = ramp(&[(0.0, 0.0), (0.9e-9, 0.0), (1.1e-9, 1.0)], 1e-12, 3e-9);
        let (_, current) = ramp(&[(0.0, -1e-4), (1.0e-9, -1e-4), (1.4e-9, -1e-5)], 1e-12, 3e-9);
        let window = ReleaseWindow { steady_from: 0.2e-9, input_start: 0.9e-9, input_rises: true, end: 3e-9 };
        let criteria = [
            Criterion::Charge { charge: 0.5, window_ns: 1.0 },
            Criterion::Charge { charge: 0.9, window_ns: 1.0 },
            Criterion::Current(0.5),
        ];
        let values = releases(&time, &input, &current, 1.0, &levels(), &criteria, &[window.clone()]).unwrap();
        assert!((values[0] - 0.1171573).abs() < 1e-5, "charge 50 % at {} ns, not 0.1172 ns", values[0]);
        assert!((values[1] - 0.2735089).abs() < 1e-5, "charge 90 % at {} ns, not 0.2735 ns", values[1]);
        // Half the current before the edge, -50 uA, is reached at s = 0.2222 ns.
        assert!((values[2] - 0.2222222).abs() < 1e-5, "current 50 % at {} ns", values[2]);

        println!("charge: the window's length does not matter once the current has settled");
        let short = [Criterion::Charge { charge: 0.5, window_ns: 0.6 }];
        let values = releases(&time, &input, &current, 1.0, &levels(), &short, &[window.clone()]).unwrap();
        assert!((values[0] - 0.1171573).abs() < 1e-5, "{}", values[0]);

        println!("charge: a positive current, the mirror of the first");
        let positive: Vec<f64> = current.iter().map(|value| -value).collect();
        let values = releases(&time, &input, &positive, 1.0, &levels(), &criteria[..1], &[window.clone()]).unwrap();
        assert!((values[0] - 0.1171573).abs() < 1e-5, "{}", values[0]);

        println!("charge: a window whose end has not settled fails, one just settled passes");
        // A window of 0.38 ns ends where the current is 4.5 uA above the settled value, a window of
        // 0.44 ns ends on the flat part.
        let unsettled = [Criterion::Charge { charge: 0.5, window_ns: 0.38 }];
        let miss = releases(&time, &input, &current, 1.0, &levels(), &unsettled, &[window.clone()]).unwrap_err();
        println!("  {miss}");
        assert!(!miss.retry);
        let settled = [Criterion::Charge { charge: 0.5, window_ns: 0.44 }];
        let values = releases(&time, &input, &current, 1.0, &levels(), &settled, &[window.clone()]).unwrap();
        assert!((values[0] - 0.1171573).abs() < 1e-5, "{}", values[0]);

        println!("charge: a tail 1 % of the fall above the settled value at the start of the last tenth");
        // The current creeps from -10.9 uA at 1.9 ns (1.0 % of the 90 uA fall above its end value,
        // plus or minus a little) to -10 uA at 2.0 ns, which ends a window of 1.0 ns.
        for (tail, passes) in [(-1.0899e-5, true), (-1.0901e-5, false)] {
            let (_, creeping) =
                ramp(&[(0.0, -1e-4), (1.0e-9, -1e-4), (1.4e-9, tail), (1.9e-9, tail), (2.0e-9, -1e-5)], 1e-12, 3e-9);
            let result = releases(&time, &input, &creeping, 1.0, &levels(), &criteria[..1], &[window.clone()]);
            assert_eq!(result.is_ok(), passes, "tail {tail}: {result:?}");
        }

        println!("charge: a window that ends after the analysis asks for a retry");
        let long = [Criterion::Charge { charge: 0.5, window_ns: 2.5 }];
        assert!(releases(&time, &input, &current, 1.0, &levels(), &long, &[window.clone()]).unwrap_err().retry);

        println!("charge: a current that swings past its settled value gives a charge of the wrong sign and fails");
        // -100 uA to +100 uA over 1.0 to 1.2 ns adds no charge, and back to 0 by 1.4 ns adds +10 fC.
        let (_, swinging) = ramp(&[(0.0, -1e-4), (1.0e-9, -1e-4), (1.2e-9, 1e-4), (1.4e-9, 0.0)], 1e-12, 3e-9);
        let miss = releases(&time, &input, &swinging, 1.0, &levels(), &criteria[..1], &[window]).unwrap_err();
        println!("  {miss}");
        assert!(!miss.retry);
    }

    #[test]
    fn start_charge_criterion_against_a_hand_calculation() {
        println!("start charge: the current of the charge test counted from the input's 0 % point at 0.9 ns");
        // From 0.9 to 1.0 ns the excess over the settled -10 uA is a flat -90 uA, -9 fC, and the
        // fall after 1.0 ns adds -18 fC, so the total is -27 fC. 10 % of it, -2.7 fC, is reached
        // on the flat part at 0.93 ns, 0.07 ns before the input's 50 % point. Half, -13.5 fC,
        // needs -4.5 fC of the fall: s^2 - 0.8 s + 0.04 = 0 gives s = 0.4 - sqrt(0.12) = 0.0535898 ns.
        let (time, input) = ramp(&[(0.0, 0.0), (0.9e-9, 0.0), (1.1e-9, 1.0)], 1e-12, 3e-9);
        let (_, current) = ramp(&[(0.0, -1e-4), (1.0e-9, -1e-4), (1.4e-9, -1e-5)], 1e-12, 3e-9);
        let window = ReleaseWindow { steady_from: 0.2e-9, input_start: 0.9e-9, input_rises: true, end: 3e-9 };
        let criteria = [
            Criterion::StartCharge { start_charge: 0.1, window_ns: 1.0 },
            Criterion::StartCharge { start_charge: 0.5, window_ns: 1.0 },
            Criterion::Charge { charge: 0.5, window_ns: 1.0 },
        ];
        let values = releases(&time, &input, &current, 1.0, &levels(), &criteria, &[window.clone()]).unwrap();
        assert!((values[0] + 0.07).abs() < 1e-5, "start charge 10 % at {} ns, not -0.07 ns", values[0]);
        assert!((values[1] - 0.0535898).abs() < 1e-5, "start charge 50 % at {} ns, not 0.0536 ns", values[1]);
        assert!((values[2] - 0.1171573).abs() < 1e-5, "charge 50 % at {} ns, not 0.1172 ns", values[2]);

        println!("start charge: a positive current, the mirror of the first");
        let positive: Vec<f64> = current.iter().map(|value| -value).collect();
        let values = releases(&time, &input, &positive, 1.0, &levels(), &criteria[..2], &[window.clone()]).unwrap();
        assert!((values[0] + 0.07).abs() < 1e-5 && (values[1] - 0.0535898).abs() < 1e-5, "{values:?}");

        println!("start charge: the window runs from the edge's start, so 0.44 ns ends on the fall and fails");
        // From 0.9 ns a window of 0.44 ns ends at 1.34 ns, where the current still falls, while the
        // same window from the 50 % point settles. One of 0.6 ns ends at 1.5 ns, and its last
        // tenth lies on the flat part.
        let unsettled = [Criterion::StartCharge { start_charge: 0.5, window_ns: 0.44 }];
        assert!(!releases(&time, &input, &current, 1.0, &levels(), &unsettled, &[window.clone()]).unwrap_err().retry);
        let settled = [Criterion::StartCharge { start_charge: 0.5, window_ns: 0.6 }];
        let values = releases(&time, &input, &current, 1.0, &levels(), &settled, &[window.clone()]).unwrap();
        assert!((values[0] - 0.0535898).abs() < 1e-5, "{}", values[0]);

        println!("start charge: a garbled current fails");
        let mut garbled = current.clone();
        garbled[1000] = f64::NAN;
        assert!(!releases(&time, &input, &garbled, 1.0, &levels(), &criteria[..1], &[window]).unwrap_err().retry);
    }

    #[test]
    fn garbled_vectors_fail() {
        println!("garbled vectors");
        let time = [0.0, 1.0, 2.0];
        let window = EdgeWindow { input_start: 0.5, input_rises: true, output_rises: true, end: 2.0 };
        assert!(edges(&time, &[0.0, 1.0], &[0.0, 1.0, 1.0], 1.0, &levels(), &[window.clone()]).is_err());
        assert!(edges(&time, &[0.0, f64::NAN, 1.0], &[0.0, 1.0, 1.0], 1.0, &levels(), &[window.clone()]).is_err());
        assert!(edges(&[0.0], &[0.0], &[0.0], 1.0, &levels(), &[window]).is_err());
    }

    /// Current of pulses that each carry a charge (C) over 99 ps from their start (s), on a constant
    /// current, given at its knots so that the trapezoids integrate it exactly
    fn pulses(charges: &[(f64, f64)], constant: f64, stop: f64) -> (Vec<f64>, Vec<f64>) {
        let mut time = vec![0.0];
        let mut current = vec![constant];
        for &(at, charge) in charges {
            let height = charge / 99e-12;
            for (offset, value) in [(0.0, 0.0), (1e-12, height), (99e-12, height), (100e-12, 0.0)] {
                time.push(at + offset);
                current.push(constant + value);
            }
        }
        time.push(stop);
        current.push(constant);
        (time, current)
    }

    const WINDOWS: [f64; 5] = [1e-9, 10e-9, 100e-9, 1e-6, 10e-6];

    #[test]
    fn charge_of_a_ramp_into_a_capacitor_with_leakage() {
        println!("charge: 2 fF charged to 1.8 V over a leakage of 1 nA, the leakage subtracted");
        // The rising ramp delivers -3.6 fC from the source (current into its positive node is
        // negative) on a constant -1 nA. Less the -1 nA of the final state, the charge is -3.6 fC
        // at every window, so the reading is 2 fF, settled at the second window of 10 ns.
        let stop = 50e-12 + 10e-6;
        let (time, current) = pulses(&[(50e-12, -3.6e-15)], -1e-9, stop);
        let values = charge(&time, &current, -1e-9, 1.8, 50e-12, true, &WINDOWS).unwrap();
        println!("  {:.9} pF settled at {} ns", values[0], values[1]);
        assert!((values[0] - 0.002).abs() < 1e-12, "{}", values[0]);
        assert_eq!(values[1], 10.0);

        println!("charge: the falling ramp gives the charge back");
        let (time, back) = pulses(&[(50e-12, 3.6e-15)], 1e-9, stop);
        let values = charge(&time, &back, 1e-9, 1.8, 50e-12, false, &WINDOWS).unwrap();
        assert!((values[0] - 0.002).abs() < 1e-12, "{}", values[0]);

        println!("charge: without the leakage subtracted the charge grows at every window and fails");
        let miss = charge(&time, &current, 0.0, 1.8, 50e-12, true, &WINDOWS).unwrap_err();
        println!("  {miss}");
        assert!(miss.reason.contains("does not settle") && miss.reason.contains("at 10000 ns"), "{miss}");

        println!("charge: a ramp read the wrong way round fails");
        let miss = charge(&time, &current, -1e-9, 1.8, 50e-12, false, &WINDOWS).unwrap_err();
        assert!(miss.reason.contains("wrong way"), "{miss}");
    }

    #[test]
    fn step_integral_takes_each_sample_for_the_step_that_ends_at_it() {
        println!("step integral: 0, 5, 5, 0 at 0 to 3 s gives 10 over all, 7.5 from 0.5 to 2.5 s");
        // The trapezoids of the same samples give 10 and 8.75.
        let time = [0.0, 1.0, 2.0, 3.0];
        let value = [0.0, 5.0, 5.0, 0.0];
        assert_eq!(step_integral(&time, &value, 0.0, 3.0), Some(10.0));
        assert_eq!(step_integral(&time, &value, 0.5, 2.5), Some(7.5));
        assert_eq!(step_integral(&time, &value, 1.0, 1.0), Some(0.0));
        assert_eq!(step_integral(&time, &value, -0.1, 2.0), None);
        assert_eq!(step_integral(&time, &value, 0.0, 3.1), None);
        assert_eq!(step_integral(&time, &value, 2.0, 1.0), None);
        assert_eq!(step_integral(&[], &[], 0.0, 0.0), None);
    }

    #[test]
    fn charge_settles_within_a_tenth_of_a_percent() {
        println!("charge: a late 0.099 % step settles at 10 ns, a late 0.101 % step moves the length to 10 us");
        // The ramp carries 3.6 fC and a second pulse at 500 ns a share of it. The first charge
        // stays flat from 1 ns to 100 ns, so a length settles there only if the later step is
        // within 0.1 % of it. Otherwise the charge settles at 10 us, where the 1 us charge lies
        // within 0.1 % of it.
        let stop = 50e-12 + 10e-6;
        for (share, length) in [(0.00099, 10.0), (0.00101, 10000.0)] {
            let (time, current) = pulses(&[(50e-12, -3.6e-15), (500e-9, -3.6e-15 * share)], 0.0, stop);
            let values = charge(&time, &current, 0.0, 1.8, 50e-12, true, &WINDOWS).unwrap();
            println!("  step {:.3} %: {:.9} pF at {} ns", share * 100.0, values[0], values[1]);
            assert_eq!(values[1], length, "step of {share}");
            let expected = if length == 10.0 { 0.002 } else { 0.002 * (1.0 + share) };
            assert!((values[0] - expected).abs() < 1e-12, "{}", values[0]);
        }

        println!("charge: a step of 0.11 % between the last two windows never settles and fails with its figures");
        let (time, current) = pulses(&[(50e-12, -3.6e-15), (5e-6, -3.6e-15 * 0.0011)], 0.0, stop);
        let miss = charge(&time, &current, 0.0, 1.8, 50e-12, true, &WINDOWS).unwrap_err();
        println!("  {miss}");
        assert!(!miss.retry);
        assert!(
            miss.reason.contains("2.000000 fF at 1000 ns") && miss.reason.contains("2.002200 fF at 10000 ns"),
            "{miss}"
        );
    }

    #[test]
    fn charge_refuses_a_missing_or_garbled_input() {
        println!("charge: garbled current, garbled operating point, windows beyond the analysis or out of order");
        let stop = 50e-12 + 10e-6;
        let (time, current) = pulses(&[(50e-12, -3.6e-15)], 0.0, stop);
        let mut garbled = current.clone();
        garbled[2] = f64::NAN;
        assert!(charge(&time, &garbled, 0.0, 1.8, 50e-12, true, &WINDOWS).is_err());
        assert!(charge(&time, &current, f64::NAN, 1.8, 50e-12, true, &WINDOWS).is_err());
        assert!(charge(&time, &current[1..], 0.0, 1.8, 50e-12, true, &WINDOWS).is_err());
        assert!(charge(&time, &current, 0.0, 1.8, 50e-12, true, &[1e-9, 20e-6]).is_err());
        assert!(charge(&time, &current, 0.0, 1.8, 50e-12, true, &[10e-9, 1e-9]).is_err());
        assert!(charge(&time, &current, 0.0, 1.8, 50e-12, true, &[1e-9]).is_err());

        println!("charge: the measurement needs an operating point of exactly one value");
        let measure = Measure::Charge {
            current: "v_a#branch".into(),
            swing: 1.8,
            start: 50e-12,
            rises: true,
            windows: WINDOWS.to_vec(),
        };
        assert_eq!(measure.operating_point(), Some("v_a#branch"));
        let waves = Waves {
            names: vec!["time".into(), "v_a#branch".into()],
            real: vec![time.clone(), current.clone()],
            imaginary: vec![vec![0.0; time.len()]; 2],
        };
        let point = |values: Vec<f64>| Waves {
            names: vec!["v_a#branch".into()],
            imaginary: vec![vec![0.0; values.len()]],
            real: vec![values],
        };
        let values = apply(&measure, &waves, Some(&point(vec![0.0]))).unwrap().unwrap();
        assert!((values[0] - 0.002).abs() < 1e-12, "{values:?}");
        assert!(apply(&measure, &waves, None).is_err());
        assert!(apply(&measure, &waves, Some(&point(vec![0.0, 0.0]))).is_err());
        assert!(apply(&measure, &waves, Some(&point(Vec::new()))).is_err());
    }

    #[test]
    fn capacitance_keeps_the_largest_state_in_either_order() {
        println!("pin capacitance: every state kept, the largest state and ramps read in either order");
        let low = vec![("A".to_string(), false)];
        let high = vec![("A".to_string(), true)];
        let ramp = |value: f64| -> Answer { Ok(vec![value, 100.0]) };
        let small = [ramp(0.0010), ramp(0.00101)];
        let large = [ramp(0.0015), ramp(0.00149)];
        for (states, answers) in [
            (vec![low.clone(), high.clone()], [small.clone(), large.clone()].concat()),
            (vec![high.clone(), low.clone()], [large.clone(), small.clone()].concat()),
        ] {
            let kept = pin_capacitance("Z", &states, &answers).unwrap();
            assert_eq!(kept.states.len(), 2);
            let first = &kept.states[0];
            assert_eq!(first.inputs[&"A".to_string()], states[0][0].1);
            assert!((kept.largest_state() - 0.001495).abs() < 1e-15, "{}", kept.largest_state());
            assert_eq!((kept.rising_ramp(), kept.falling_ramp()), (0.0015, 0.00149));
        }

        // refuse failed, short, missing and unmatched runs
        let failed: Answer = Err("failed".into());
        assert!(pin_capacitance("A", std::slice::from_ref(&low), &[small[0].clone(), failed]).is_err());
        assert!(pin_capacitance("A", std::slice::from_ref(&low), &[small[0].clone(), Ok(vec![0.001])]).is_err());
        assert!(pin_capacitance("A", std::slice::from_ref(&low), &[small[0].clone(), Ok(vec![f64::NAN, 1.0])]).is_err());
        assert!(pin_capacitance("A", std::slice::from_ref(&low), &[small[0].clone(), Ok(vec![0.0, 1.0])]).is_err());
        assert!(pin_capacitance("A", std::slice::from_ref(&low), std::slice::from_ref(&small[0])).is_err());
        assert!(pin_capacitance("A", &[], &[]).is_err());
        assert!(pin_capacitance("A", std::slice::from_ref(&low), &[small.clone(), large.clone()].concat()).is_err());

        // Two states of two biases each have means 0.0015 and 0.0025.
        let ac = |value: f64| -> Answer { Ok(vec![value]) };
        for answers in
            [vec![ac(0.001), ac(0.002), ac(0.002), ac(0.003)], vec![ac(0.002), ac(0.003), ac(0.001), ac(0.002)]]
        {
            assert!((ac_capacitance("Z", &answers, 2).unwrap() - 0.0025).abs() < 1e-15);
        }
        assert!(ac_capacitance("Z", &[ac(0.001), ac(0.002), ac(0.003)], 2).is_err());
        assert!(ac_capacitance("Z", &[ac(0.001), Err("failed".into())], 2).is_err());
    }

    #[test]
    fn ramps_that_differ_by_more_than_one_percent_are_refused() {
        println!("pin capacitance: rise and fall 0.99 % apart pass, 1.01 % apart are refused, either one larger");
        // A pair of 1.0099 fF and 0.9999 fF has a mean of 1.0049 fF and lies 0.995 % apart; a pair of
        // 1.0102 fF and 1.0000 fF lies 1.015 % apart.
        let state = vec![vec![("A".to_string(), true)]];
        let ramp = |value: f64| -> Answer { Ok(vec![value, 1000.0]) };
        for (rising, falling, passes) in [
            (0.0010099, 0.0009999, true),
            (0.0009999, 0.0010099, true),
            (0.0010102, 0.001, false),
            (0.001, 0.0010102, false),
        ] {
            let result = pin_capacitance("A", &state, &[ramp(rising), ramp(falling)]);
            if let Err(error) = &result {
                println!("  {error:#}");
                assert!(format!("{error:#}").contains("A=1"), "{error:#}");
            }
            assert_eq!(result.is_ok(), passes, "rising {rising} falling {falling}");
        }
    }

    #[test]
    fn admittance_at_one_megahertz() {
        println!("AC capacitance against 1/(2 pi f) Im(I)");
        let frequency = [1e6];
        let imaginary = [2.0 * std::f64::consts::PI * 1e6 * 1.5e-15];
        let values = admittance(&frequency, &imaginary, 1e6).unwrap();
        assert!((values[0] - 0.0015).abs() < 1e-12);
        assert!(admittance(&frequency, &imaginary, 2e6).is_err());
    }
}
