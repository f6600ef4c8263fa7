// Targets of an arc

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    Rise,
    Fall,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Quantity {
    Delay,
    Slew,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

impl Quantity {
    pub fn name(self) -> &'static str {
        match self {
            Quantity::Delay => "delay",
            Quantity::Slew => "slew",
        }
    }

    /// Liberty table of an edge
    pub fn table(self, edge: Edge) -> &'static str {
        match (self, edge) {
            (Quantity::Delay, Edge::Rise) => "cell_rise",
            (Quantity::Delay, Edge::Fall) => "cell_fall",
            (Quantity::Slew, Edge::Rise) => "rise_transition",
            (Quantity::Slew, Edge::Fall) => "fall_transition",
        }
    }
}

pub const TARGETS: [(Edge, Quantity); 4] = [
    (Edge::Rise, Quantity::Delay),
    (Edge::Rise, Quantity::Slew),
    (Edge::Fall, Quantity::Delay),
    (Edge::Fall, Quantity::Slew),
];

/// Targets of a disable arc: the 0 to Z delay (rise) and the 1 to Z delay (fall)
pub const DISABLE_TARGETS: [(Edge, Quantity); 2] = [(Edge::Rise, Quantity::Delay), (Edge::Fall, Quantity::Delay)];

/// Targets of an arc by its Liberty timing type. A disable arc has no slew, because the output is
/// released rather than driven.
pub fn targets(timing_type: &str) -> &'static [(Edge, Quantity)] {
    if timing_type == "three_state_disable" {
        &DISABLE_TARGETS
    } else {
        &TARGETS
    }
}
