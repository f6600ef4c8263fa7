// Candidate bases and transforms

use super::{Basis, Candidate, Observation, Transform};
use crate::config::Config;
use crate::plan::arcs::{Arc, BenchKind};
use crate::plan::waveform::Waveform;
use anyhow::{ensure, Context, Result};

/// Candidates of the cross-validation. The families of the basis study are fitted to the logarithm
/// of the target (or of the delay plus half the input ramp where delays turn negative), and the mixed
/// bases to the value weighted by its bound.
pub fn candidates(config: &Config, arc: &Arc, log: Transform) -> Vec<Candidate> {
    // cap the condition degrees
    let caps = [
        config.sample.supplies.len().saturating_sub(1) as u32,
        config.sample.temperatures.len().saturating_sub(1) as u32,
    ];

    // list the study families
    let mut bases = Vec::new();
    for degree in 1..=4 {
        bases.push(Basis::Polynomial { degree });
    }
    for plane_degree in 3..=6 {
        for condition_degree in 1..=2 {
            bases.push(Basis::Separable { plane_degree, condition_degree });
        }
    }
    for condition_degree in 0..=1 {
        bases.push(Basis::Hat { slew_knots: arc.slews.clone(), load_knots: arc.loads.clone(), condition_degree });
    }

    // fit them on the logarithm
    let mut list: Vec<Candidate> = bases.into_iter().map(|basis| Candidate { basis, transform: log }).collect();

    // add the weighted mixed bases
    for (degree, load_degree, slew_degree) in [(3, 2, 2), (4, 2, 2), (4, 3, 3), (5, 3, 3), (4, 4, 4)] {
        list.push(Candidate {
            basis: Basis::Mixed { degree, load_degree, slew_degree, condition_caps: caps, load_cap: None },
            transform: Transform::Weighted,
        });
    }

    // add slew groups of higher condition degree
    for (degree, load_degree, slew_plane_degree, slew_condition_degree) in
        [(4, 3, 2, 3), (4, 3, 2, 4), (4, 4, 2, 4), (4, 3, 3, 4), (5, 3, 2, 4)]
    {
        list.push(Candidate {
            basis: Basis::MixedConditioned {
                degree,
                load_degree,
                slew_plane_degree,
                slew_condition_degree,
                condition_caps: caps,
            },
            transform: Transform::Weighted,
        });
    }

    // The output of a disable run is held by a source, so the load plays no part and its terms
    // are left out, which leaves room for higher degrees in the others.
    if arc.bench == BenchKind::Disable {
        for (degree, slew_degree) in [(5, 3), (6, 4), (7, 5), (8, 6), (9, 7)] {
            list.push(Candidate {
                basis: Basis::Mixed { degree, load_degree: 0, slew_degree, condition_caps: caps, load_cap: Some(0) },
                transform: Transform::Weighted,
            });
        }
    }

    // split the mixed basis at each inner slew index value
    for &knot in arc.slews.iter().skip(1).take(arc.slews.len().saturating_sub(2)) {
        for (degree, load_degree, slew_degree, knot_degree) in [(4, 3, 3, 2), (4, 3, 3, 3), (4, 4, 4, 3)] {
            list.push(Candidate {
                basis: Basis::MixedKnot { degree, load_degree, slew_degree, knot, knot_degree, condition_caps: caps },
                transform: Transform::Weighted,
            });
        }
    }
    list
}

/// Family of a basis, for the study in the report
pub fn family(candidate: &Candidate) -> &'static str {
    if let Transform::Threshold { .. } = candidate.transform {
        return "threshold";
    }
    match candidate.basis {
        Basis::Polynomial { .. } => "polynomial",
        Basis::Separable { .. } => "separable",
        Basis::Hat { .. } => "hat",
        Basis::Mixed { .. } | Basis::MixedConditioned { .. } | Basis::MixedKnot { .. } => "mixed",
        Basis::Quadrature { .. } => "square",
    }
}

pub const FAMILIES: [&str; 6] = ["polynomial", "separable", "hat", "mixed", "square", "threshold"];

/// Logarithm of the target, or of the delay plus half the input ramp where some delay is not
/// positive. The shifted delay is positive because the output cannot move before the input does.
pub fn log_transform(values: &[Observation], waveform: &Waveform, slews: &[f64]) -> Result<Transform> {
    // try the plain logarithm
    if values.iter().all(|observation| observation.value > 0.0) {
        return Ok(Transform::Log);
    }
    Ok(Transform::LogShift { offset_per_slew: 0.5 * ramp_per_slew(waveform, slews)? })
}

/// Duration of the input ramp a unit of slew, refused where the ramp is not straight
pub fn ramp_per_slew(waveform: &Waveform, slews: &[f64]) -> Result<f64> {
    // measure the ramp per slew
    let mut ratios = Vec::new();
    for &slew in slews {
        ratios.push(waveform.ramp(slew)? * 1e9 / slew);
    }

    // refuse a curved ramp
    let first = *ratios.first().context("no slew to measure the ramp at")?;
    ensure!(
        ratios.iter().all(|ratio| (ratio / first - 1.0).abs() < 1e-6),
        "the driver waveform is not a straight ramp, so the ramp is not proportional to the slew"
    );
    Ok(first)
}
