// Open list against the run

use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeSet;
use std::path::Path;

/// Keys of accuracy gates, which never stand on the open list
const GATES: [&str; 2] = ["guts:reference", "check:"];

/// One row of the open list (a key and its reason)
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
}

pub fn parse(text: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        // skip blanks and remarks
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }

        // split off the reason
        let (key, reason) = line
            .split_once(char::is_whitespace)
            .with_context(|| format!("pending line {} has a key but no reason", number + 1))?;
        ensure!(!reason.trim().is_empty(), "pending line {} has no reason", number + 1);
        rows.push(Row { key: key.to_string(), reason: reason.trim().to_string() });
    }
    Ok(rows)
}

/// Key of an arc left out of the Liberty, as the run lists it
fn miss_key(line: &str) -> Result<String> {
    let mut words = line.split_whitespace();
    let cell = words.next().context("an empty line in the list of misses")?;
    let arc = words.next().with_context(|| format!("miss line {line:?} names no arc"))?;
    Ok(format!("arc:{cell}/{arc}"))
}

/// Problems of the open list against the misses of the run
pub fn problems(rows: &[Row], misses: &str) -> Result<Vec<String>> {
    // check each row
    let mut found = Vec::new();
    let mut keys = BTreeSet::new();
    for row in rows {
        if !keys.insert(row.key.clone()) {
            found.push(format!("{} stands twice", row.key));
        }
        if row.key.starts_with("guts:arcs") && !row.reason.starts_with("tool:") {
            found.push(format!("{} is a missed arc of the Liberty; only a 'tool:' row may stand there", row.key));
        }
        for gate in GATES {
            if row.key.starts_with(gate) {
                found.push(format!("{} is an accuracy gate and may not stand on the open list", row.key));
            }
        }
    }

    // list the missed arcs
    let missed: BTreeSet<String> =
        misses.lines().filter(|line| !line.trim().is_empty()).map(miss_key).collect::<Result<_>>()?;

    // find unlisted misses
    for key in &missed {
        if !keys.contains(key) {
            found.push(format!("{key} was left out of the Liberty but is not listed"));
        }
    }

    // find stale arc rows
    for key in keys.iter().filter(|key| key.starts_with("arc:")) {
        if !missed.contains(key) {
            found.push(format!("{key} is listed but the run wrote it"));
        }
    }
    Ok(found)
}

/// `guts check pending`
pub fn check(pending: &Path, misses: &Path) -> Result<()> {
    // read both lists
    let text = std::fs::read_to_string(pending).with_context(|| format!("reading {}", pending.display()))?;
    let misses = std::fs::read_to_string(misses).with_context(|| format!("reading {}", misses.display()))?;
    let rows = parse(&text)?;
    let found = problems(&rows, &misses)?;

    // report the problems
    for problem in &found {
        eprintln!("guts check pending: FAIL {problem}");
    }
    if !found.is_empty() {
        bail!("guts check pending: {} problems", found.len());
    }
    eprintln!("guts check pending: PASS ({} rows, none an accuracy gate, every left-out arc listed)", rows.len());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gates_misses_and_stale_rows() {
        println!("open list against the misses");
        let rows = parse("# open items\ncell:x not built yet\narc:c/A_Z worst 1.5 times\n").unwrap();
        assert!(problems(&rows, "c A_Z worst error 1.5 times the write bound\n").unwrap().is_empty());

        // find unlisted and stale rows
        assert_eq!(problems(&rows, "").unwrap().len(), 1);
        assert_eq!(problems(&rows, "c A_Z x\nc B_Z y\n").unwrap().len(), 1);

        // refuse a non-tool arcs row
        let rows =
            parse("guts:arcs:c/x tool: the deck places the whole index outside\nguts:arcs:c/y too slow\n").unwrap();
        assert_eq!(problems(&rows, "").unwrap().len(), 1);

        // refuse the accuracy gates
        for key in ["guts:reference", "guts:reference:tt_025C_1v80", "check:unseen", "check:paths"] {
            let rows = parse(&format!("{key} some reason\n")).unwrap();
            assert_eq!(problems(&rows, "").unwrap().len(), 1, "{key}");
        }
    }

    #[test]
    fn garbled_rows_fail() {
        println!("garbled open list");
        assert!(parse("keyonly\n").is_err());
        assert!(parse("key   \n").is_err());

        // refuse a repeated key
        let rows = parse("a:b one\na:b two\n").unwrap();
        assert_eq!(problems(&rows, "").unwrap().len(), 1);

        // refuse a bare cell miss
        assert!(problems(&[], "cellonly\n").is_err());
    }
}
