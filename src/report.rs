// Fitting report

use crate::fit::{Figures, HISTOGRAM_EDGES};
use crate::run::CellSummary;

fn percent(value: f64) -> String {
    format!("{:.2}", 100.0 * value)
}

fn histogram(figures: &Figures) -> String {
    figures.histogram.iter().map(|count| count.to_string()).collect::<Vec<_>>().join(" ")
}

/// Markdown section of one cell: the chosen basis and figures of every target
pub fn cell_section(summary: &CellSummary) -> String {
    let mut text = format!("## {}\n\n", summary.cell);
    text.push_str(
        "| target | basis | terms | transform | out-of-fold worst % | test worst % | selection worst % | \
         test RMSE ps | test R² | worst / write bound | written |\n",
    );
    text.push_str("|---|---|---|---|---|---|---|---|---|---|---|\n");
    for arc in &summary.arcs {
        for target in &arc.targets {
            text.push_str(&format!(
                "| {} | {} | {} | {} | {} | {} | {} | {:.3} | {:.6} | {:.2} | {} |\n",
                target.target,
                target.basis,
                target.terms,
                target.transform,
                percent(target.out_of_fold.worst_relative),
                percent(target.test.worst_relative),
                percent(target.selection.worst_relative),
                1000.0 * target.test.rmse,
                target.test.r_squared,
                target.worst_ratio,
                if target.admitted { "yes" } else { "no" },
            ));
        }
    }
    let edges: Vec<String> = HISTOGRAM_EDGES.iter().map(|edge| format!("{edge}")).collect();
    text.push_str(&format!(
        "\nError histograms of the test set, counts of relative error (%) below {}, between the edges {}, and above {}:\n\n",
        edges[0],
        edges.join(", "),
        edges[edges.len() - 1]
    ));
    text.push_str("| target | out-of-fold | test | selection |\n|---|---|---|---|\n");
    for arc in &summary.arcs {
        for target in &arc.targets {
            text.push_str(&format!(
                "| {} | {} | {} | {} |\n",
                target.target,
                histogram(&target.out_of_fold),
                histogram(&target.test),
                histogram(&target.selection)
            ));
        }
    }
    text.push_str("\nBasis study: the best score of each family, the worse of its out-of-fold and selection ratios to the write bound (refused: every candidate of the family was refused):\n\n");
    text.push_str("| target |");
    for name in crate::run::FAMILIES {
        text.push_str(&format!(" {name} |"));
    }
    text.push_str("\n|---|---|---|---|---|\n");
    for arc in &summary.arcs {
        for target in &arc.targets {
            text.push_str(&format!("| {} |", target.target));
            for (_, best) in &target.families {
                match best {
                    Some(score) => text.push_str(&format!(" {score:.2} |")),
                    None => text.push_str(" refused |"),
                }
            }
            text.push('\n');
        }
    }
    text.push('\n');
    text
}
