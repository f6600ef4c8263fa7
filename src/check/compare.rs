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

/// Text that a value's miss line prints and no other line of any check. The [[fault]] entries of
/// signoff/guts.toml look for it, so that a fault is caught only by a value over its bound.
pub const MISS_TEXT: &str = "over the bound: expected";

/// Lines that a check prints at its end, and whether it passed
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub lines: Vec<String>,
    pub passed: bool,
}

impl Verdict {
    /// Last line, which says why the check failed
    pub fn summary(&self) -> &str {
        self.lines.last().map_or("", String::as_str)
    }

    pub fn text(&self) -> String {
        self.lines.join("\n")
    }
}

/// Count of a thing, with its plural
fn counted(count: usize, one: &str, many: &str) -> String {
    format!("{count} {}", if count == 1 { one } else { many })
}

/// Verdict of a check from its comparisons and its failures (failed runs, or faults that a
/// check found before its runs). A check with nothing compared fails, because it proved nothing.
pub fn judge(name: &str, comparisons: &[Comparison], failures: &[String]) -> Verdict {
    // list every failure and miss
    let misses: Vec<&Comparison> = comparisons.iter().filter(|item| !item.passes()).collect();
    let mut lines: Vec<String> = failures.iter().map(|failure| format!("{name}: FAIL {failure}")).collect();
    for miss in &misses {
        lines.push(format!(
            "{name}: FAIL {} {MISS_TEXT} {:.6} measured {:.6} ({:.2} times the bound)",
            miss.what, miss.expected, miss.measured, miss.ratio
        ));
    }

    // report the worst value
    if let Some(worst) = worst(comparisons) {
        lines.push(format!(
            "{name}: {} values compared, worst {} at {:.2} times the bound",
            comparisons.len(),
            worst.what,
            worst.ratio
        ));
    }

    // name each cause of a failure
    let mut causes = Vec::new();
    if comparisons.is_empty() {
        causes.push("nothing was compared".to_string());
    }
    if !misses.is_empty() {
        causes.push(counted(misses.len(), "value over the bound", "values over the bound"));
    }
    if !failures.is_empty() {
        causes.push(counted(failures.len(), "other failure", "other failures"));
    }
    let passed = causes.is_empty();
    lines.push(if passed { format!("{name}: PASS") } else { format!("{name}: FAIL, {}", causes.join(" and ")) });
    Verdict { lines, passed }
}

/// Print a check's verdict, and fail with its summary
pub fn verdict(name: &str, comparisons: &[Comparison], failures: &[String]) -> Result<()> {
    let verdict = judge(name, comparisons, failures);
    let (summary, printed) = verdict.lines.split_last().unwrap();
    for line in printed {
        eprintln!("{line}");
    }
    if !verdict.passed {
        bail!("{summary}");
    }
    eprintln!("{summary}");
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

    #[test]
    fn only_a_miss_prints_the_miss_text() {
        println!("verdict text: the miss text only on a value's miss line, counts only above zero");
        let pass = Comparison::new("pass".into(), 1.0, 1.0, tight());
        let miss = Comparison::new("miss".into(), 1.0501, 1.0, tight());

        // fail on another failure alone
        let other = judge("test", std::slice::from_ref(&pass), &["run of c failed".into()]);
        println!("{}", other.text());
        assert!(!other.passed);
        assert!(!other.text().contains(MISS_TEXT), "{}", other.text());
        assert!(!other.text().contains("over the bound and"), "{}", other.text());
        assert_eq!(other.summary(), "test: FAIL, 1 other failure");

        // print the miss text on the miss line alone
        let missed = judge("test", &[pass.clone(), miss.clone()], &[]);
        println!("{}", missed.text());
        assert!(!missed.passed);
        let lines: Vec<&String> = missed.lines.iter().filter(|line| line.contains(MISS_TEXT)).collect();
        assert_eq!(lines.len(), 1, "{}", missed.text());
        assert!(lines[0].starts_with("test: FAIL miss over the bound: expected 1.050100 measured 1.000000"));
        assert_eq!(missed.summary(), "test: FAIL, 1 value over the bound");

        // count both, in either order of the comparisons
        let both = judge("test", &[miss.clone(), pass.clone(), miss], &["run of c failed".into(), "x".into()]);
        assert_eq!(both.summary(), "test: FAIL, 2 values over the bound and 2 other failures");
        assert!(!both.summary().contains(MISS_TEXT));

        // fail on nothing compared, and pass with no word of a miss
        let empty = judge("test", &[], &["run of c failed".into()]);
        assert_eq!(empty.summary(), "test: FAIL, nothing was compared and 1 other failure");
        let passed = judge("test", &[pass], &[]);
        assert!(passed.passed);
        assert!(!passed.text().contains(MISS_TEXT) && !passed.text().contains("FAIL"), "{}", passed.text());
    }
}
