// Input edge

use crate::liberty::DriverWaveform;
use anyhow::{ensure, Result};

/// Input edge shape from the header's normalized_driver_waveform
#[derive(Debug, Clone, PartialEq)]
pub struct Waveform {
    /// Slews in ns
    slews: Vec<f64>,
    voltages: Vec<f64>,
    /// Times in s at which each slew's edge reaches each voltage
    times: Vec<Vec<f64>>,
}

impl Waveform {
    pub fn from_header(waveform: &DriverWaveform, time_unit_ns: f64) -> Result<Waveform> {
        // check the header's table
        ensure!(waveform.slews.len() >= 2, "the driver waveform has fewer than two slews");
        ensure!(
            waveform.voltages.first() == Some(&0.0) && waveform.voltages.last() == Some(&1.0),
            "the driver waveform must run from normalised voltage 0 to 1"
        );
        ensure!(waveform.times.len() == waveform.slews.len(), "driver waveform rows do not match its slews");
        for row in &waveform.times {
            ensure!(row.len() == waveform.voltages.len(), "a driver waveform row does not match its voltages");
            ensure!(row.windows(2).all(|pair| pair[1] > pair[0]), "driver waveform times must increase");
        }

        // convert to ns and s
        Ok(Waveform {
            slews: waveform.slews.iter().map(|slew| slew * time_unit_ns).collect(),
            voltages: waveform.voltages.clone(),
            times: waveform
                .times
                .iter()
                .map(|row| row.iter().map(|time| time * time_unit_ns * 1e-9).collect())
                .collect(),
        })
    }

    /// Times (s, from the edge start) and normalised voltages of the edge
    /// of a slew in ns
    pub fn edge(&self, slew: f64) -> Result<Vec<(f64, f64)>> {
        // refuse an outside slew
        let first = self.slews[0];
        let last = *self.slews.last().unwrap();
        ensure!(
            slew >= first * (1.0 - 1e-9) && slew <= last * (1.0 + 1e-9),
            "slew {slew} lies outside the driver waveform's range {first} to {last}"
        );

        // blend the two nearest slews
        let upper = self.slews.partition_point(|&s| s < slew).clamp(1, self.slews.len() - 1);
        let (s0, s1) = (self.slews[upper - 1], self.slews[upper]);
        let weight = (slew - s0) / (s1 - s0);
        let start = self.times[upper - 1][0] * (1.0 - weight) + self.times[upper][0] * weight;
        Ok(self
            .voltages
            .iter()
            .enumerate()
            .map(|(k, &voltage)| {
                let time = self.times[upper - 1][k] * (1.0 - weight) + self.times[upper][k] * weight;
                (time - start, voltage)
            })
            .collect())
    }

    /// Time from the edge start to its end, in s
    pub fn ramp(&self, slew: f64) -> Result<f64> {
        Ok(self.edge(slew)?.last().unwrap().0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn waveform(time_unit_ns: f64) -> Waveform {
        // A straight ramp spans 0 to 100 % in slew / 0.6.
        let slews = vec![0.01, 0.1, 1.5];
        let times = slews.iter().map(|s| vec![0.0, 0.5 * s / 0.6, s / 0.6]).collect();
        Waveform::from_header(&DriverWaveform { name: None, slews, voltages: vec![0.0, 0.5, 1.0], times }, time_unit_ns)
            .unwrap()
    }

    #[test]
    fn ramp_follows_the_driver_waveform() {
        println!("driver waveform between its slews");
        let edge = waveform(1.0).edge(0.05).unwrap();
        assert!((edge[2].0 - 0.05 / 0.6 * 1e-9).abs() < 1e-18);
        assert!((edge[1].0 - 0.5 * 0.05 / 0.6 * 1e-9).abs() < 1e-18);
        assert!(waveform(1.0).edge(0.009).is_err());
        assert!(waveform(1.0).edge(1.6).is_err());
    }

    #[test]
    fn library_time_unit_is_applied() {
        println!("a waveform in 100 ps units gives the same edge in ns");
        let edge = waveform(0.1).edge(0.005).unwrap();
        assert!((edge[2].0 - 0.005 / 0.6 * 1e-9).abs() < 1e-18);
        assert!((waveform(0.1).ramp(0.15).unwrap() - 0.15 / 0.6 * 1e-9).abs() < 1e-18);
        assert!(waveform(0.1).edge(0.16).is_err());
    }
}
