// Fitting report

use crate::fit::candidates::FAMILIES;
use crate::fit::{Figures, HISTOGRAM_EDGES};
use crate::models::CellSummary;
use crate::simulate::pool::Timing;
use crate::simulate::Simulator;
use anyhow::{Context, Result};
use std::path::{Path, PathBuf};

/// Folders of the build that a run replaces whole
const REPLACED: [&str; 2] = ["models", "liberty"];

/// Files of build/report that a run replaces, the misses list last
const REPORTS: [&str; 2] = ["fit.md", "misses.txt"];

/// Folder under the build into which a run writes its models, Liberty and report, so that they
/// replace the build's own together or not at all. A run that fails leaves the build as it was
/// and the folder is removed, and one that an interrupted run left behind is cleared by the next.
pub struct Staging {
    build: PathBuf,
    folder: PathBuf,
}

impl Staging {
    /// Start from the build's models, which a run of some cells or arcs keeps for the others
    pub fn start(build: &Path) -> Result<Staging> {
        // clear an interrupted run
        let folder = build.join("staging");
        if folder.exists() {
            std::fs::remove_dir_all(&folder).with_context(|| format!("clearing {}", folder.display()))?;
        }

        // copy the models
        let staging = Staging { build: build.to_path_buf(), folder };
        let models = build.join("models");
        if models.is_dir() {
            copy_tree(&models, &staging.folder.join("models"))?;
        }
        std::fs::create_dir_all(&staging.folder).with_context(|| format!("making {}", staging.folder.display()))?;
        Ok(staging)
    }

    /// Folder that the stages take as the build folder
    pub fn folder(&self) -> &Path {
        &self.folder
    }

    /// Move the staged models, Liberty and report into the build
    pub fn replace(self) -> Result<()> {
        // Remove the old report first, so that a replacement cut short leaves no misses list
        // for `guts check pending` to pass on.
        let report = self.build.join("report");
        for name in REPORTS {
            let path = report.join(name);
            if path.exists() {
                std::fs::remove_file(&path).with_context(|| format!("removing {}", path.display()))?;
            }
        }

        // swap the folders
        let retired = self.folder.join("retired");
        std::fs::create_dir_all(&retired)?;
        for name in REPLACED {
            let (old, new) = (self.build.join(name), self.folder.join(name));
            if old.exists() {
                std::fs::rename(&old, retired.join(name)).with_context(|| format!("moving {} aside", old.display()))?;
            }
            if new.exists() {
                std::fs::rename(&new, &old).with_context(|| format!("moving {} into place", new.display()))?;
            }
        }

        // move the report files
        std::fs::create_dir_all(&report)?;
        for name in REPORTS {
            let (from, to) = (self.folder.join("report").join(name), report.join(name));
            std::fs::rename(&from, &to).with_context(|| format!("moving {} into place", from.display()))?;
        }

        // name the libraries
        let liberty = self.build.join("liberty");
        if liberty.is_dir() {
            let mut libraries: Vec<PathBuf> =
                std::fs::read_dir(&liberty)?.map(|entry| entry.map(|entry| entry.path())).collect::<Result<_, _>>()?;
            libraries.sort();
            for path in libraries {
                eprintln!("guts: wrote {}", path.display());
            }
        }
        std::fs::remove_dir_all(&self.folder).with_context(|| format!("removing {}", self.folder.display()))?;
        Ok(())
    }
}

impl Drop for Staging {
    /// Remove the folder of a run that failed. A folder that cannot be removed here is cleared by
    /// the next run's start.
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.folder);
    }
}

/// Copy a folder and everything under it
fn copy_tree(from: &Path, to: &Path) -> Result<()> {
    std::fs::create_dir_all(to).with_context(|| format!("making {}", to.display()))?;
    for entry in std::fs::read_dir(from).with_context(|| format!("reading {}", from.display()))? {
        let path = entry?.path();
        let target = to.join(path.file_name().context("a folder entry without a name")?);
        if path.is_dir() {
            copy_tree(&path, &target)?;
        } else {
            std::fs::copy(&path, &target).with_context(|| format!("copying {}", path.display()))?;
        }
    }
    Ok(())
}

fn percent(value: f64) -> String {
    format!("{:.2}", 100.0 * value)
}

fn histogram(figures: &Figures) -> String {
    figures.histogram.iter().map(|count| count.to_string()).collect::<Vec<_>>().join(" ")
}

/// Markdown section of one cell with the chosen basis and figures of every target
pub fn cell_section(summary: &CellSummary) -> String {
    // tabulate the chosen models
    let mut text = format!("## {}\n\n", summary.cell);
    text.push_str(
        "| target | kind | basis | terms | transform | out-of-fold worst % | test worst % | selection worst % | \
         test RMSE ps | test R² | worst / write bound | written |\n",
    );
    text.push_str("|---|---|---|---|---|---|---|---|---|---|---|---|\n");
    for arc in &summary.arcs {
        for target in &arc.targets {
            text.push_str(&format!(
                "| {} | {} | {} | {} | {} | {} | {} | {} | {:.3} | {:.6} | {:.2} | {} |\n",
                target.target,
                target.kind,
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

    // tabulate the error histograms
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

    // tabulate the basis study
    text.push_str("\nBasis study: the best score of each family, the worse of its out-of-fold and selection ratios to the write bound (refused: every candidate of the family was refused; -: the family has no candidate for the target):\n\n");
    text.push_str("| target |");
    for name in FAMILIES {
        text.push_str(&format!(" {name} |"));
    }
    text.push_str(&format!("\n|---|{}\n", "---|".repeat(FAMILIES.len())));
    for arc in &summary.arcs {
        for target in &arc.targets {
            text.push_str(&format!("| {} |", target.target));
            for name in FAMILIES {
                match target.families.iter().find(|(family, _)| family == name) {
                    Some((_, Some(score))) => text.push_str(&format!(" {score:.2} |")),
                    Some((_, None)) => text.push_str(" refused |"),
                    None => text.push_str(" - |"),
                }
            }
            text.push('\n');
        }
    }
    text.push('\n');

    // tabulate the model trees
    let tried: Vec<_> =
        summary.arcs.iter().flat_map(|arc| &arc.targets).filter(|target| !target.tried.is_empty()).collect();
    if !tried.is_empty() {
        text.push_str("Model trees, which are not among the paper's kinds, tried where the MLR missed the write rule: worst ratio to the write bound and to 5 % or 2 ps on the out-of-fold, test and selection points:\n\n");
        text.push_str("| target | kind | model | worst / write bound | worst / use bound | shipped |\n|---|---|---|---|---|---|\n");
        let shown = |ratio: Option<f64>| ratio.map_or("refused".to_string(), |ratio| format!("{ratio:.2}"));
        for target in tried {
            for kind in &target.tried {
                text.push_str(&format!(
                    "| {} | {} | {} | {} | {} | {} |\n",
                    target.target,
                    kind.kind,
                    kind.model,
                    shown(kind.worst_ratio),
                    shown(kind.use_ratio),
                    if kind.kind == target.kind && kind.model == target.basis { "yes" } else { "no" }
                ));
            }
        }
        text.push('\n');
    }
    text
}

/// Sentence on where the workers' time went and how well they were kept busy
pub fn figures(timing: &Timing, workers: usize) -> String {
    // say when nothing was simulated
    if timing.slots == 0 {
        return "Every run came from the cache, so no worker time was spent.".to_string();
    }

    // sum up the worker time
    format!(
        "Workers: {} of {} busy at most; wall time of the simulation {:.1} s; worker time {:.1} s, of which {} library and testbench loads {:.1} s and runs {:.1} s. Run share of worker time {:.1} %; parallel efficiency (run time over wall time times workers) {:.1} %.",
        timing.slots,
        workers,
        timing.wall,
        timing.workers,
        timing.load_count,
        timing.loads,
        timing.runs,
        100.0 * timing.run_share(),
        100.0 * timing.efficiency()
    )
}

/// Write build/report/fit.md and build/report/misses.txt, and print the
/// run's figures
pub fn write(
    build: &Path,
    generated: &str,
    summaries: &[CellSummary],
    simulator: &Simulator,
    misses: &[String],
) -> Result<()> {
    // gather the run's figures
    let figures = figures(&simulator.timing(), simulator.workers());
    let tally = simulator.tally();

    // write the fitting report
    let folder = build.join("report");
    std::fs::create_dir_all(&folder)?;
    let mut text = format!(
        "# Fitting report\n\n{generated}\n\nThis run simulated {} transients for {} runs ({} from the cache, {} repeats of a run, {} failed).\n\n{figures}\n\n",
        tally.simulated, tally.runs, tally.cached, tally.repeated, tally.failed
    );
    for summary in summaries {
        text.push_str(&cell_section(summary));
    }
    std::fs::write(folder.join("fit.md"), text)?;

    // list the left-out arcs
    let mut listed = String::new();
    for miss in misses {
        listed.push_str(miss);
        listed.push('\n');
    }
    std::fs::write(folder.join("misses.txt"), &listed)?;

    // print the summary
    eprintln!(
        "guts: {} transients simulated, {} runs from the cache, {} repeats of a run, {} failed; {} edges left out",
        tally.simulated,
        tally.cached,
        tally.repeated,
        tally.failed,
        misses.len()
    );
    for miss in misses {
        eprintln!("guts: left out: {miss}");
    }
    eprintln!("guts: {figures}");
    Ok(())
}
