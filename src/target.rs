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
