// Comparisons and verdicts

use crate::bound::Bound;
use anyhow::{bail, Result};
use std::fmt::Write as _;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub what: String,
    pub expected: f64,
    pub measured: f64,
    /// |expected - measured| over the bound around the measured value
    pub ratio: f64,
}

impl Comparison {
    pub fn new(what: String, expected: f64, measured: f64, bound: Bound) -> Comparison {
        Comparison { what, expected, measured, ratio: bound.ratio(expected, measured) }
    }

    pub fn passes(&self) -> bool {
        self.ratio <= 1.0
    }
}

/// Worst comparison, the first of equal ones
pub fn worst(comparisons: &[Comparison]) -> Option<&Comparison> {
    comparisons.iter().fold(None, |worst: Option<&Comparison>, item| match worst {
        Some(known) if known.ratio >= item.ratio => Some(known),
        _ => Some(item),
    })
}

/// Verdict of a check from its comparisons and its failures (failed runs, or faults that a
/// check found before its runs). A check with nothing compared fails, because it proved nothing.
pub fn verdict(name: &str, comparisons: &[Comparison], failures: &[String]) -> Result<()> {
    // report every failure and miss
    let misses: Vec<&Comparison> = comparisons.iter().filter(|item| !item.passes()).collect();
    for failure in failures {
        eprintln!("{name}: FAIL {failure}");
    }
    for miss in &misses {
        eprintln!(
            "{name}: FAIL {}: expected {:.6} measured {:.6} ({:.2} times the bound)",
            miss.what, miss.expected, miss.measured, miss.ratio
        );
    }

    // refuse an empty check
    if comparisons.is_empty() {
        bail!("{name}: nothing was compared");
    }

    // report the worst value
    let worst = worst(comparisons).unwrap();
    eprintln!(
        "{name}: {} values compared, worst {} at {:.2} times the bound",
        comparisons.len(),
        worst.what,
        worst.ratio
    );

    // fail on any miss
    if !misses.is_empty() || !failures.is_empty() {
        bail!("{name}: {} values over the bound and {} other failures", misses.len(), failures.len());
    }
    eprintln!("{name}: PASS");
    Ok(())
}

/// Write a check's comparisons to build/report/NAME.md
pub fn write_report(
    build: &Path,
    name: &str,
    title: &str,
    comparisons: &[Comparison],
    failures: &[String],
) -> Result<()> {
    // tabulate the comparisons
    let mut text = format!(
        "# {title}\n\n{}\n\n| value | expected | measured | error / bound |\n|---|---|---|---|\n",
        crate::GENERATED
    );
    for item in comparisons {
        writeln!(text, "| {} | {:.6} | {:.6} | {:.3} |", item.what, item.expected, item.measured, item.ratio)?;
    }

    // list the other failures
    for failure in failures {
        writeln!(text, "\nFailure: {failure}")?;
    }

    // write the report file
    let folder = build.join("report");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join(format!("{name}.md")), text)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tight() -> Bound {
        Bound { relative: 0.05, absolute: 0.002 }
    }

    #[test]
    fn bound_just_past_each_limit() {
        println!("5 % or 2 ps, each just past");
        assert!(!Comparison::new("large".into(), 1.0501, 1.0, tight()).passes());
        assert!(Comparison::new("large".into(), 1.0499, 1.0, tight()).passes());
        assert!(!Comparison::new("small".into(), 0.0121, 0.010, tight()).passes());
        assert!(Comparison::new("small".into(), 0.0119, 0.010, tight()).passes());
        assert!(!Comparison::new("nan".into(), f64::NAN, 0.010, tight()).passes());
    }

    #[test]
    fn worst_in_both_orders() {
        println!("worst comparison in both orders");
        let low = Comparison::new("low".into(), 1.01, 1.0, tight());
        let high = Comparison::new("high".into(), 1.04, 1.0, tight());
        assert_eq!(worst(&[low.clone(), high.clone()]).unwrap().what, "high");
        assert_eq!(worst(&[high, low]).unwrap().what, "high");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn verdict_fails_on_a_miss_a_failed_run_or_nothing() {
        println!("verdicts");
        let pass = Comparison::new("pass".into(), 1.0, 1.0, tight());
        let miss = Comparison::new("miss".into(), 2.0, 1.0, tight());
        assert!(verdict("test", &[pass.clone()], &[]).is_ok());
        assert!(verdict("test", &[pass.clone(), miss], &[]).is_err());
        assert!(verdict("test", &[pass], &["run failed".into()]).is_err());
        assert!(verdict("test", &[], &[]).is_err());
    }
}
