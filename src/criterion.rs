// Disable criteria

use serde::{Deserialize, Serialize};

/// Moment at which a disabled output counts as released. A share of the current is written as a
/// bare number and a charge criterion as a table, so the cache keys of runs measured by a share
/// of the current before the charge criterion existed still hold.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
#[serde(untagged)]
pub enum Criterion {
    /// The driver current has first fallen to this share of its value before the edge
    Current(f64),
    /// The charge delivered since the input's 50 % point, less the settled current times the time,
    /// reaches this share of its settled total over a window of `window_ns`
    Charge { charge: f64, window_ns: f64 },
    /// The same charge counted from the start of the input edge (its 0 % point) over a window of
    /// `window_ns` from there. The delay still runs from the input's 50 % point, so it can be
    /// negative.
    StartCharge { start_charge: f64, window_ns: f64 },
}

impl Criterion {
    pub fn share(self) -> f64 {
        match self {
            Criterion::Current(share) => share,
            Criterion::Charge { charge, .. } => charge,
            Criterion::StartCharge { start_charge, .. } => start_charge,
        }
    }

    /// Whether the charge is counted from the start of the input edge rather than its 50 % point
    pub fn from_input_start(self) -> bool {
        matches!(self, Criterion::StartCharge { .. })
    }

    /// Length of the charge window in ns, none for a share of the current
    pub fn window_ns(self) -> Option<f64> {
        match self {
            Criterion::Current(_) => None,
            Criterion::Charge { window_ns, .. } | Criterion::StartCharge { window_ns, .. } => Some(window_ns),
        }
    }
}

impl std::fmt::Display for Criterion {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let kind = match self {
            Criterion::Current(_) => "current",
            Criterion::Charge { .. } => "charge",
            Criterion::StartCharge { .. } => "start charge",
        };
        // Round away the binary residue of shares such as 0.07.
        write!(formatter, "{kind} {} %", (self.share() * 1e6).round() / 1e4)
    }
}

/// Disable criteria of the two edges of a disable arc. `guts run` measures one for each edge,
/// the criterion study every candidate.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Criteria {
    pub zero_to_z: Vec<Criterion>,
    pub one_to_z: Vec<Criterion>,
}

impl Criteria {
    /// Criteria of the edge that releases an output driven high (1 to Z) or low (0 to Z)
    pub fn of(&self, high: bool) -> &[Criterion] {
        if high {
            &self.one_to_z
        } else {
            &self.zero_to_z
        }
    }
}
