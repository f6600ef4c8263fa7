// Open list against the run

use anyhow::{bail, ensure, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// The library's name in signoff's own keys (NAME:CHECK or NAME:CHECK:ITEM)
const LIBRARY: &str = "guts";

/// Accuracy gates of signoff, by the check in its keys
const SIGNOFF_GATES: [(&str, &str); 1] = [("reference", "the kit median")];

/// Accuracy gates of the project, by the own check in keys of the form check:NAME
const OWN_GATES: [(&str, &str); 5] = [
    ("unseen", "the unseen points"),
    ("kit-disable", "the kit-disable median"),
    ("paths", "the timed paths"),
    ("tables", "the tri-state tables"),
    ("z-capacitance", "the Z capacitance"),
];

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

/// Check of signoff that a key names, where its NAME field is the library's or a pattern
fn signoff_check(key: &str) -> Option<&str> {
    let (name, rest) = key.split_once(':')?;
    let ours = name == LIBRARY || name.starts_with(&format!("{LIBRARY}-")) || name.contains('*');
    ours.then(|| rest.split(':').next().unwrap_or(rest))
}

/// Accuracy gate that a key names, if any. Every own check (check:NAME) counts as one.
pub fn gate(key: &str) -> Option<String> {
    if let Some(check) = signoff_check(key) {
        return SIGNOFF_GATES.iter().find(|(known, _)| *known == check).map(|(_, gate)| gate.to_string());
    }
    let own = key.strip_prefix("check:")?;
    let name = own.split([':', '/']).next().unwrap_or(own);
    Some(match OWN_GATES.iter().find(|(known, _)| *known == name) {
        Some((_, gate)) => gate.to_string(),
        None => format!("the own check {name}"),
    })
}

/// What the run left out of the Liberty, as one line of report/misses.txt says it
#[derive(Debug, Clone, PartialEq)]
pub enum Miss {
    /// An output edge whose models miss the write rule, with the worst error over the write bound
    /// and that figure as the line gives it
    Edge { key: String, ratio: f64, figure: String },
    /// A cell with no arc within the write bound
    Cell { key: String },
}

impl Miss {
    pub fn key(&self) -> &str {
        match self {
            Miss::Edge { key, .. } | Miss::Cell { key } => key,
        }
    }
}

/// Figure X of "worst error X times the write bound" in a text
fn worst_error(text: &str) -> Option<(f64, &str)> {
    let (_, after) = text.split_once("worst error ")?;
    let (figure, rest) = after.split_once(' ')?;
    rest.starts_with("times the write bound").then_some(())?;
    Some((figure.parse().ok()?, figure))
}

/// One line of the run's misses, in either of the two forms that the Liberty build writes. Any
/// other line is refused.
pub fn parse_miss(line: &str) -> Result<Miss> {
    let refuse = || format!("the misses line {line:?} is in neither form of the Liberty build");
    let (cell, rest) = line.split_once(' ').with_context(refuse)?;
    ensure!(!cell.is_empty() && !cell.contains('/'), refuse());

    // take a whole cell
    if rest == "has no arc within the write bound and is left out" {
        return Ok(Miss::Cell { key: format!("cell:{cell}") });
    }

    // take an arc's edge and its figure
    let (target, rest) = rest.split_once(' ').with_context(refuse)?;
    let (arc, edge) = target.split_once('/').with_context(refuse)?;
    ensure!(!arc.is_empty() && (edge == "rise" || edge == "fall"), refuse());
    let figure = rest
        .strip_prefix("worst error ")
        .and_then(|rest| rest.strip_suffix(" times the write bound"))
        .with_context(refuse)?;
    let ratio: f64 = figure.parse().ok().with_context(refuse)?;

    // The build rounds the ratio up to two places, so an edge left out just past the bound reads 1.01.
    ensure!(
        ratio.is_finite() && ratio > 1.0,
        "the misses line {line:?} gives {figure} times the write bound, but a left-out edge is finite and past the bound"
    );
    Ok(Miss::Edge { key: format!("arc:{cell}/{arc}/{edge}"), ratio, figure: figure.to_string() })
}

/// Every miss of the run by its key. A blank line, an unparsed line or a key twice fails.
pub fn parse_misses(text: &str) -> Result<BTreeMap<String, Miss>> {
    let mut misses = BTreeMap::new();
    for (number, line) in text.lines().enumerate() {
        let miss = parse_miss(line).with_context(|| format!("misses line {}", number + 1))?;
        let key = miss.key().to_string();
        ensure!(misses.insert(key.clone(), miss).is_none(), "misses line {}: {key} is listed twice", number + 1);
    }
    Ok(misses)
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
        if signoff_check(&row.key) == Some("arcs") && !row.reason.starts_with("tool:") {
            found.push(format!("{} is a missed arc of the Liberty; only a 'tool:' row may stand there", row.key));
        }
        if let Some(gate) = gate(&row.key) {
            found.push(format!("{} names {gate}, an accuracy gate, which may not stand on the open list", row.key));
        }
    }

    // find unlisted misses and figures that differ
    let missed = parse_misses(misses)?;
    for (key, miss) in &missed {
        let Some(row) = rows.iter().find(|row| &row.key == key) else {
            found.push(format!("{key} was left out of the Liberty but is not listed"));
            continue;
        };
        let Miss::Edge { ratio, figure: left_out, .. } = miss else { continue };
        match worst_error(&row.reason) {
            Some((listed, _)) if listed == *ratio => {}
            Some((_, figure)) => found.push(format!(
                "{key} says worst error {figure} times the write bound, but the run left it out at {left_out} times"
            )),
            None => found.push(format!(
                "{key} gives no \"worst error X times the write bound\", and the run left it out at {left_out} times"
            )),
        }
    }

    // find stale rows
    for key in keys.iter().filter(|key| key.starts_with("arc:") || key.starts_with("cell:")) {
        if !missed.contains_key(key) {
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
    let found = problems(&rows, &misses).with_context(|| "guts check pending")?;

    // report the problems
    for problem in &found {
        eprintln!("guts check pending: FAIL {problem}");
    }
    if !found.is_empty() {
        bail!("guts check pending: {} {}", found.len(), if found.len() == 1 { "problem" } else { "problems" });
    }
    eprintln!(
        "guts check pending: PASS ({} rows, none an accuracy gate, every left-out arc and cell listed with its figure)",
        rows.len()
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const MISSES: &str = "c A_Z/rise worst error 1.50 times the write bound\n";

    #[test]
    fn gates_misses_and_stale_rows() {
        println!("open list against the misses");
        let rows = parse("# open items\npart:x not built yet\narc:c/A_Z/rise worst error 1.50 times the write bound\n")
            .unwrap();
        assert!(problems(&rows, MISSES).unwrap().is_empty());

        // find unlisted and stale rows
        assert_eq!(problems(&rows, "").unwrap().len(), 1);
        let more = format!("{MISSES}c B_Z/fall worst error 2.00 times the write bound\n");
        assert_eq!(problems(&rows, &more).unwrap().len(), 1);

        // refuse a non-tool arcs row
        let rows =
            parse("guts:arcs:c/x tool: the deck places the whole index outside\nguts:arcs:c/y too slow\n").unwrap();
        assert_eq!(problems(&rows, "").unwrap().len(), 1);
    }

    #[test]
    fn every_accuracy_gate_is_named_and_refused() {
        println!("accuracy gates: the kit median, unseen points, kit-disable, timed paths and the other own checks");
        for (key, gate) in [
            ("guts:reference", "the kit median"),
            ("guts:reference:tt_025C_1v80", "the kit median"),
            ("guts-tt:reference", "the kit median"),
            ("*:reference:*", "the kit median"),
            ("check:unseen", "the unseen points"),
            ("check:unseen/sky130_fd_sc_hd__mux2_4", "the unseen points"),
            ("check:kit-disable", "the kit-disable median"),
            ("check:paths:mode0", "the timed paths"),
            ("check:tables", "the tri-state tables"),
            ("check:z-capacitance", "the Z capacitance"),
            ("check:pending", "the own check pending"),
        ] {
            let rows = parse(&format!("{key} some reason\n")).unwrap();
            let found = problems(&rows, "").unwrap();
            println!("  {found:?}");
            assert_eq!(found.len(), 1, "{key}");
            assert!(found[0].contains(gate), "{key}: {found:?}");
        }

        // pass the rows that name no gate
        for key in
            ["guts:liberty:tt_100C_1v80/present", "part:sdf-bus", "figure:run-share", "reference:x", "gutsy:reference"]
        {
            assert_eq!(gate(key), None, "{key}");
            assert!(problems(&parse(&format!("{key} reason\n")).unwrap(), "").unwrap().is_empty(), "{key}");
        }
    }

    #[test]
    fn miss_lines_are_parsed_strictly() {
        println!("misses: the two forms of the Liberty build, and every other line refused");
        assert_eq!(
            parse_miss("sky130_fd_sc_hd__ebufn_1 TE_B_Z_three_state_disable_positive_unate/fall worst error 4.65 times the write bound").unwrap(),
            Miss::Edge {
                key: "arc:sky130_fd_sc_hd__ebufn_1/TE_B_Z_three_state_disable_positive_unate/fall".into(),
                ratio: 4.65,
                figure: "4.65".into()
            }
        );
        assert_eq!(
            parse_miss("sky130_fd_sc_hd__ebufn_1 has no arc within the write bound and is left out").unwrap(),
            Miss::Cell { key: "cell:sky130_fd_sc_hd__ebufn_1".into() }
        );
        for line in [
            "",
            "cellonly",
            "c A_Z",
            "c A_Z worst error 1.50 times the write bound",
            "c A_Z/up worst error 1.50 times the write bound",
            "c /rise worst error 1.50 times the write bound",
            "c A_Z/rise worst error x times the write bound",
            "c A_Z/rise worst error 1.50 times the write bound and more",
            "c A_Z/rise worst error 1.50",
            "c A_Z/rise worst error -4.65 times the write bound",
            "c A_Z/rise worst error 0.5 times the write bound",
            "c A_Z/rise worst error 0.99 times the write bound",
            "c A_Z/rise worst error 0.9999999 times the write bound",
            "c A_Z/rise worst error 0 times the write bound",
            "c A_Z/rise worst error NaN times the write bound",
            "c A_Z/rise worst error inf times the write bound",
            "c A_Z/rise worst error 1e400 times the write bound",
            "c/d A_Z/rise worst error 1.50 times the write bound",
            "c has no arc within the write bound",
            " c A_Z/rise worst error 1.50 times the write bound",
        ] {
            let result = parse_miss(line);
            println!("  {line:?}: {:?}", result.as_ref().err().map(|error| error.to_string()));
            assert!(result.is_err(), "{line:?}");
        }

        // refuse a blank line and a key twice in the list
        assert!(parse_misses(&format!("{MISSES}\n{MISSES}")).is_err());
        assert!(parse_misses(&format!("{MISSES}{MISSES}")).is_err());
        assert!(problems(&[], "c has no arc\n").is_err());
        assert!(parse_misses("").unwrap().is_empty());
    }

    #[test]
    fn a_miss_must_be_past_the_bound() {
        println!("misses: figures at and just past the bound, as the build prints them");
        for (figure, ratio) in [("1.01", 1.01), ("4.65", 4.65), ("1e3", 1000.0)] {
            let line = format!("c A_Z/rise worst error {figure} times the write bound");
            let miss = parse_miss(&line).unwrap();
            assert_eq!(miss, Miss::Edge { key: "arc:c/A_Z/rise".into(), ratio, figure: figure.into() }, "{figure}");
        }
        for figure in ["1.00", "1", "0.5", "inf", "NaN"] {
            let result = parse_miss(&format!("c A_Z/rise worst error {figure} times the write bound"));
            assert!(result.is_err(), "{figure} is taken as a miss");
        }
        let result = parse_miss("c A_Z/rise worst error -4.65 times the write bound");
        println!("  {}", result.as_ref().unwrap_err());
        assert!(result.unwrap_err().to_string().contains("gives -4.65 times the write bound, but a left-out edge"));
    }

    #[test]
    fn the_runs_figure_is_shown_as_written() {
        println!("arc rows: the run's figure is shown as the misses line gives it");
        let rows = parse("arc:c/A_Z/rise worst error 4.65 times the write bound\n").unwrap();
        let found = problems(&rows, "c A_Z/rise worst error 4.650000001 times the write bound\n").unwrap();
        println!("  {found:?}");
        assert_eq!(
            found,
            ["arc:c/A_Z/rise says worst error 4.65 times the write bound, but the run left it out at 4.650000001 times"]
        );
        let rows = parse("arc:c/A_Z/rise left out\n").unwrap();
        let found = problems(&rows, "c A_Z/rise worst error 4.650000001 times the write bound\n").unwrap();
        assert!(found[0].ends_with("and the run left it out at 4.650000001 times"), "{found:?}");
    }

    #[test]
    fn a_whole_cell_miss_has_its_own_key() {
        println!("misses: a cell left out whole is listed as cell:CELL, never as an arc");
        let misses = "c has no arc within the write bound and is left out\n";
        assert_eq!(problems(&[], misses).unwrap(), ["cell:c was left out of the Liberty but is not listed"]);
        let rows = parse("arc:c/has a row under the old key\n").unwrap();
        assert_eq!(problems(&rows, misses).unwrap().len(), 2);
        let rows = parse("cell:c every arc of c misses the write rule\n").unwrap();
        assert!(problems(&rows, misses).unwrap().is_empty());
        assert_eq!(problems(&rows, "").unwrap(), ["cell:c is listed but the run wrote it"]);
    }

    #[test]
    fn a_row_must_give_the_runs_figure() {
        println!("arc rows: the worst error figure against the run's, just off it either way");
        let row =
            |figure: &str| parse(&format!("arc:c/A_Z/rise worst error {figure} times the write bound, at 1.60 V\n"));
        assert!(problems(&row("1.50").unwrap(), MISSES).unwrap().is_empty());
        assert!(problems(&row("1.500").unwrap(), MISSES).unwrap().is_empty());
        for figure in ["1.51", "1.49", "15.0"] {
            let found = problems(&row(figure).unwrap(), MISSES).unwrap();
            println!("  {found:?}");
            assert_eq!(found.len(), 1, "{figure}");
            assert!(found[0].contains(&format!("worst error {figure} times")) && found[0].contains("at 1.50 times"));
        }

        // refuse a row without the figure
        let rows = parse("arc:c/A_Z/rise left out, see doc/disable.md\n").unwrap();
        let found = problems(&rows, MISSES).unwrap();
        assert!(found.len() == 1 && found[0].contains("gives no"), "{found:?}");
        let rows = parse("arc:c/A_Z/rise worst error 1.50 times 5 % or 2 ps\n").unwrap();
        assert_eq!(problems(&rows, MISSES).unwrap().len(), 1);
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
