// Fitting report

use crate::fit::candidates::FAMILIES;
use crate::fit::{Figures, HISTOGRAM_EDGES};
use crate::models::CellSummary;
use crate::simulate::pool::Timing;
use crate::simulate::Simulator;
use anyhow::{bail, ensure, Context, Result};
use std::path::{Path, PathBuf};

/// Folder of the build that holds one numbered generation of models, Liberty and report a run
const GENERATIONS: &str = "generations";

/// Link to the generation that the build's readers see
const CURRENT: &str = "current";

/// Name under which the next link to a generation is made before it is renamed over the current
const NEXT: &str = "current.next";

/// Folder that older versions of guts staged a run in
const OLD_STAGING: &str = "staging";

/// Paths of the build that every reader uses, each a link through the current generation
const LINKED: [(&str, &str); 4] = [
    ("models", "current/models"),
    ("liberty", "current/liberty"),
    ("report/fit.md", "../current/report/fit.md"),
    ("report/misses.txt", "../current/report/misses.txt"),
];

/// Rename used by the staging, which a test replaces with one that fails
type Rename<'a> = &'a mut dyn FnMut(&Path, &Path) -> std::io::Result<()>;

/// A new generation of the build, into which a run writes its models, Liberty and report. The
/// build's models, liberty, report/fit.md and report/misses.txt are links through the link
/// build/current, so turning that one link replaces them together. A run that fails leaves the
/// build as it was and its generation is removed, and one that an interrupted run left behind is
/// cleared by the next.
pub struct Staging {
    build: PathBuf,
    folder: PathBuf,
    placed: bool,
}

impl Staging {
    /// Start from the current models, which a run of some cells or arcs keeps for the others.
    /// Call it before any simulation, so that a build that cannot take the run is refused first.
    pub fn start(build: &Path) -> Result<Staging> {
        Staging::start_with(build, &mut |from, to| std::fs::rename(from, to))
    }

    fn start_with(build: &Path, rename: Rename) -> Result<Staging> {
        // refuse a build that the run cannot replace
        check_layout(build, true)?;

        // clear interrupted runs
        let old = build.join(OLD_STAGING);
        if let Ok(metadata) = old.symlink_metadata() {
            remove(&old, &metadata)?;
        }
        let current = current_generation(build)?;
        let generations = build.join(GENERATIONS);
        if generations.is_dir() {
            for entry in
                std::fs::read_dir(&generations).with_context(|| format!("reading {}", generations.display()))?
            {
                let entry = entry?;
                if entry.file_name().to_str() != current.as_deref() {
                    remove(&entry.path(), &entry.path().symlink_metadata()?)?;
                }
            }
        }
        let next = build.join(NEXT);
        if next.symlink_metadata().is_ok() {
            std::fs::remove_file(&next).with_context(|| format!("removing {}", next.display()))?;
        }

        // move the folders of an older build into a generation
        let current = adopt(build, current, rename)?;

        // copy the current models
        let name = current.as_ref().map_or(Ok(0), |name| number(name))? + 1;
        let folder = generations.join(name.to_string());
        std::fs::create_dir_all(&folder).with_context(|| format!("making {}", folder.display()))?;
        let staging = Staging { build: build.to_path_buf(), folder, placed: false };
        if let Some(current) = &current {
            let models = generations.join(current).join("models");
            if models.is_dir() {
                copy_tree(&models, &staging.folder.join("models"))?;
            }
        }
        Ok(staging)
    }

    /// Folder that the stages take as the build folder
    pub fn folder(&self) -> &Path {
        &self.folder
    }

    /// Make the staged models, Liberty and report the build's, in one rename
    pub fn replace(self) -> Result<()> {
        self.replace_with(&mut |from, to| std::fs::rename(from, to))
    }

    fn replace_with(mut self, rename: Rename) -> Result<()> {
        // refuse a generation that misses a part
        for (name, _) in LINKED {
            let path = self.folder.join(name);
            ensure!(path.exists(), "the run wrote no {}, so the build was not replaced", path.display());
        }

        // Link what the build lacks, and write each link that names its place another way (as a
        // copy of the build may, even past build/current) as the relative link through
        // build/current, one rename each, so that the turn below moves every one of them.
        check_layout(&self.build, false)?;
        for (name, target) in LINKED {
            let path = self.build.join(name);
            match std::fs::read_link(&path) {
                Err(_) => {
                    std::fs::create_dir_all(path.parent().unwrap())?;
                    symlink(target, &path)?;
                }
                Ok(found) if found != Path::new(target) => {
                    let relink = path.with_extension("relink");
                    if relink.symlink_metadata().is_ok() {
                        std::fs::remove_file(&relink).with_context(|| format!("removing {}", relink.display()))?;
                    }
                    symlink(target, &relink)?;
                    rename(&relink, &path).with_context(|| format!("renaming {} to {}", relink.display(), name))?;
                }
                Ok(_) => {}
            }
        }

        // turn the current link
        let old = current_generation(&self.build)?;
        let next = self.build.join(NEXT);
        let name = self.folder.file_name().context("a generation without a name")?;
        symlink(Path::new(GENERATIONS).join(name), &next)?;
        rename(&next, &self.build.join(CURRENT))
            .with_context(|| format!("renaming {} to {}", next.display(), CURRENT))?;
        self.placed = true;

        // name the libraries
        let liberty = self.build.join("liberty");
        let mut libraries: Vec<PathBuf> =
            std::fs::read_dir(&liberty)?.map(|entry| entry.map(|entry| entry.path())).collect::<Result<_, _>>()?;
        libraries.sort();
        for path in libraries {
            eprintln!("guts: wrote {}", path.display());
        }

        // Remove the old generation. One that stays is cleared by the next run's start.
        if let Some(old) = old {
            let path = self.build.join(GENERATIONS).join(old);
            if let Err(error) = std::fs::remove_dir_all(&path) {
                eprintln!("guts: note: the old generation {} stays: {error}", path.display());
            }
        }
        Ok(())
    }
}

impl Drop for Staging {
    /// Remove the generation of a run that failed. One that cannot be removed here is cleared by
    /// the next run's start.
    fn drop(&mut self) {
        if !self.placed {
            let _ = std::fs::remove_dir_all(&self.folder);
            let _ = std::fs::remove_file(self.build.join(NEXT));
        }
    }
}

/// Refuse anything in the build where the staging needs a folder, a link or nothing. The real
/// folders and files of a build written before the generations are taken only at the start.
fn check_layout(build: &Path, older: bool) -> Result<()> {
    let refuse = |path: &Path, wanted: &str| {
        format!("{} must be {wanted}; move it away, or remove it, before guts run replaces the build", path.display())
    };

    // check the folders
    for name in [GENERATIONS, "report"] {
        let path = build.join(name);
        if let Ok(metadata) = path.symlink_metadata() {
            ensure!(metadata.is_dir(), "{}", refuse(&path, "a folder"));
        }
    }

    // check the current link
    let generations = build.join(GENERATIONS);
    let current = build.join(CURRENT);
    if let Ok(metadata) = current.symlink_metadata() {
        let into = format!("a link into {}", generations.display());
        ensure!(metadata.is_symlink(), "{}", refuse(&current, &into));
        let target = std::fs::read_link(&current)?;
        let resolved = build.join(&target);
        let name = resolved.file_name().and_then(|name| name.to_str());
        let inside = resolved.parent().is_some_and(|parent| same_place(parent, &generations));
        ensure!(
            inside && name.is_some_and(|name| number(name).is_ok()),
            "{}",
            refuse(&current, &format!("{into}, not to {}", target.display()))
        );
    }
    let next = build.join(NEXT);
    if let Ok(metadata) = next.symlink_metadata() {
        ensure!(metadata.is_symlink(), "{}", refuse(&next, "a link, as an interrupted run leaves it"));
    }

    // check the linked paths
    for (name, target) in LINKED {
        let path = build.join(name);
        let Ok(metadata) = path.symlink_metadata() else { continue };
        let link = format!("a link to {target}");
        if metadata.is_symlink() {
            let found = std::fs::read_link(&path)?;
            let base = path.parent().context("a linked path without a folder")?;
            ensure!(
                same_place(&base.join(&found), &base.join(target)),
                "{}",
                refuse(&path, &format!("{link}, not to {}", found.display()))
            );
        } else if !older {
            bail!("{}", refuse(&path, &link));
        } else if name.starts_with("report/") {
            ensure!(metadata.is_file(), "{}", refuse(&path, &format!("a file or {link}")));
        } else {
            ensure!(metadata.is_dir(), "{}", refuse(&path, &format!("a folder or {link}")));
        }
    }
    Ok(())
}

/// Whether two paths name one place: the same words, or the same real path once links are
/// followed. A copy of the build may hold its relative links as absolute ones into itself.
fn same_place(one: &Path, other: &Path) -> bool {
    one == other || matches!((one.canonicalize(), other.canonicalize()), (Ok(one), Ok(other)) if one == other)
}

/// Number of a generation
fn number(name: &str) -> Result<u64> {
    let value: u64 = name.parse().with_context(|| format!("the generation {name:?} is not a number"))?;
    ensure!(value.to_string() == name, "the generation {name:?} is not written as guts writes it");
    Ok(value)
}

/// Generation that build/current names, if it names one that is there
fn current_generation(build: &Path) -> Result<Option<String>> {
    let current = build.join(CURRENT);
    if current.symlink_metadata().is_err() {
        return Ok(None);
    }
    let target = std::fs::read_link(&current).with_context(|| format!("reading {}", current.display()))?;
    let name = target.file_name().and_then(|name| name.to_str()).context("a generation without a name")?;
    Ok(build.join(GENERATIONS).join(name).is_dir().then(|| name.to_string()))
}

/// Move the real folders and files of a build written before the generations into the current
/// generation, making one first where there is none, and link each back
fn adopt(build: &Path, current: Option<String>, rename: Rename) -> Result<Option<String>> {
    // find the real ones
    let real: Vec<&str> = LINKED
        .iter()
        .filter(|(name, _)| build.join(name).symlink_metadata().is_ok_and(|metadata| !metadata.is_symlink()))
        .map(|(name, _)| *name)
        .collect();
    if real.is_empty() {
        return Ok(current);
    }

    // Point build/current at a generation before anything moves into it, so that the next
    // start keeps what an interrupted move left there.
    let current = match current {
        Some(name) => name,
        None => {
            let name = "1".to_string();
            std::fs::create_dir_all(build.join(GENERATIONS).join(&name))?;
            let next = build.join(NEXT);
            symlink(Path::new(GENERATIONS).join(&name), &next)?;
            rename(&next, &build.join(CURRENT)).with_context(|| format!("renaming {} to {CURRENT}", next.display()))?;
            name
        }
    };

    // move each and link it
    for name in real {
        let (path, inside) = (build.join(name), build.join(GENERATIONS).join(&current).join(name));
        ensure!(
            inside.symlink_metadata().is_err(),
            "both {} and {} are there; remove the one that is not wanted",
            path.display(),
            inside.display()
        );
        std::fs::create_dir_all(inside.parent().unwrap())?;
        rename(&path, &inside).with_context(|| format!("moving {} into {}", path.display(), inside.display()))?;
        let target = LINKED.iter().find(|(linked, _)| *linked == name).unwrap().1;
        symlink(target, &path)?;
    }
    Ok(Some(current))
}

fn symlink(target: impl AsRef<Path>, path: &Path) -> Result<()> {
    let target = target.as_ref();
    std::os::unix::fs::symlink(target, path)
        .with_context(|| format!("linking {} to {}", path.display(), target.display()))
}

/// Remove a folder, file or link
fn remove(path: &Path, metadata: &std::fs::Metadata) -> Result<()> {
    if metadata.is_dir() { std::fs::remove_dir_all(path) } else { std::fs::remove_file(path) }
        .with_context(|| format!("removing {}", path.display()))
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
        text.push_str("Model trees, which are not among the paper's kinds, tried where the MLR missed the write rule: worst ratio to the write bound and to the use bound of the fit on the out-of-fold, test and selection points:\n\n");
        text.push_str("| target | kind | model | worst / write bound | use bound | worst / use bound | shipped |\n|---|---|---|---|---|---|---|\n");
        let shown = |ratio: Option<f64>| ratio.map_or("refused".to_string(), |ratio| format!("{ratio:.2}"));
        for target in tried {
            for kind in &target.tried {
                text.push_str(&format!(
                    "| {} | {} | {} | {} | {} | {} | {} |\n",
                    target.target,
                    kind.kind,
                    kind.model,
                    shown(kind.worst_ratio),
                    target.use_bound,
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

#[cfg(test)]
mod tests {
    use super::*;
    use std::cell::Cell;
    use std::collections::BTreeMap;
    use std::rc::Rc;

    const CELL: &str = "tbuf_demo";

    fn build(name: &str) -> PathBuf {
        let build = std::env::temp_dir().join(format!("guts-staging-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        std::fs::create_dir_all(&build).unwrap();
        build
    }

    /// Write a build's models, Liberty and report, each naming its run
    fn write_run(folder: &Path, run: &str) {
        for (name, text) in [
            (format!("models/{CELL}/cell.json"), format!("{{\"generated\": \"{run}\"}}\n")),
            (format!("models/{CELL}/A_Y_rise_delay.json"), format!("{run} model\n")),
            ("liberty/guts__tt_025C_1v80.lib".to_string(), format!("/* {run} */\n")),
            ("report/fit.md".to_string(), format!("# {run}\n")),
            ("report/misses.txt".to_string(), format!("{run} misses\n")),
        ] {
            let path = folder.join(name);
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(path, text).unwrap();
        }
    }

    /// A build written before the generations, with a check's report beside the run's
    fn older_build(name: &str) -> PathBuf {
        let build = build(name);
        write_run(&build, "earlier");
        std::fs::write(build.join("report/check_unseen.md"), "earlier check\n").unwrap();
        build
    }

    /// Every file that a reader finds under the build's models, liberty and report, with its content
    fn view(build: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
        let mut files = BTreeMap::new();
        let mut pending: Vec<PathBuf> = ["models", "liberty", "report"].iter().map(|name| build.join(name)).collect();
        while let Some(path) = pending.pop() {
            if path.is_dir() {
                pending.extend(std::fs::read_dir(&path).unwrap().map(|entry| entry.unwrap().path()));
            } else if path.is_file() {
                files.insert(path.strip_prefix(build).unwrap().to_path_buf(), std::fs::read(&path).unwrap());
            }
        }
        files
    }

    /// Names under build/generations
    fn generations(build: &Path) -> Vec<String> {
        let mut names: Vec<String> = std::fs::read_dir(build.join(GENERATIONS))
            .unwrap()
            .map(|entry| entry.unwrap().file_name().into_string().unwrap())
            .collect();
        names.sort();
        names
    }

    /// Rename that fails at one call and renames at every other, with the count of calls
    fn failing_at(failing: usize) -> (impl FnMut(&Path, &Path) -> std::io::Result<()>, Rc<Cell<usize>>) {
        let calls = Rc::new(Cell::new(0));
        let counted = calls.clone();
        let rename = move |from: &Path, to: &Path| {
            let call = counted.get();
            counted.set(call + 1);
            if call == failing {
                return Err(std::io::Error::other(format!("rename {call} fails")));
            }
            std::fs::rename(from, to)
        };
        (rename, calls)
    }

    /// Stage a run and replace the build with it
    fn replace_by(build: &Path, run: &str) {
        let staging = Staging::start(build).unwrap();
        write_run(staging.folder(), run);
        staging.replace().unwrap();
    }

    #[test]
    fn a_run_replaces_the_build_through_one_link() {
        println!("staging: an older build is adopted, each run turns build/current, the old generation goes");
        let build = older_build("replace");
        let before = view(&build);

        // adopt the older build
        let staging = Staging::start(&build).unwrap();
        println!("  started: generations {:?}", generations(&build));
        assert_eq!(view(&build), before, "adopting the older build changed what readers find");
        assert_eq!(std::fs::read_link(build.join(CURRENT)).unwrap(), Path::new("generations/1"));
        for (name, target) in LINKED {
            assert_eq!(std::fs::read_link(build.join(name)).unwrap(), Path::new(target), "{name}");
        }
        assert_eq!(
            std::fs::read(staging.folder().join("models").join(CELL).join("cell.json")).unwrap(),
            before[Path::new("models/tbuf_demo/cell.json")]
        );

        // replace it
        write_run(staging.folder(), "new");
        staging.replace().unwrap();
        let after = view(&build);
        println!("  replaced: generations {:?}, {} files", generations(&build), after.len());
        assert_eq!(generations(&build), ["2"]);
        assert_eq!(after[Path::new("liberty/guts__tt_025C_1v80.lib")], b"/* new */\n");
        assert_eq!(after[Path::new("report/misses.txt")], b"new misses\n");
        assert_eq!(after[Path::new("report/fit.md")], b"# new\n");
        assert_eq!(after[Path::new(&format!("models/{CELL}/cell.json"))], b"{\"generated\": \"new\"}\n");
        assert_eq!(after[Path::new("report/check_unseen.md")], b"earlier check\n");

        // replace once more from the generations
        replace_by(&build, "third");
        assert_eq!(generations(&build), ["3"]);
        assert_eq!(std::fs::read_to_string(build.join("report/misses.txt")).unwrap(), "third misses\n");
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn a_failed_rename_of_the_start_leaves_the_old_build_whole() {
        println!("staging: each rename of the adoption of an older build fails in turn, the build stays whole");
        let mut failing = 0;
        loop {
            let build = older_build("adopt-fails");
            let before = view(&build);
            let (mut rename, calls) = failing_at(failing);
            let result = Staging::start_with(&build, &mut rename);
            if calls.get() <= failing {
                assert!(result.is_ok(), "{:#}", result.err().unwrap());
                std::fs::remove_dir_all(&build).unwrap();
                break;
            }
            let error = format!("{:#}", result.err().expect("a start whose rename failed was taken"));
            println!("  start, rename {failing} fails: {error}");
            assert!(error.contains(&format!("rename {failing} fails")), "{error}");
            assert_eq!(view(&build), before, "rename {failing} of the start lost part of the build");

            // start again
            replace_by(&build, "new");
            assert_eq!(std::fs::read_to_string(build.join("report/fit.md")).unwrap(), "# new\n");
            assert_eq!(generations(&build).len(), 1);
            std::fs::remove_dir_all(&build).unwrap();
            failing += 1;
        }
        assert_eq!(failing, 5, "the adoption of an older build takes the link and four moves");
    }

    #[test]
    fn a_failed_rename_of_the_replacement_leaves_the_old_build_whole() {
        println!("staging: each rename of the replacement fails in turn, the old build stays whole");
        for older in [true, false] {
            let mut failing = 0;
            loop {
                let build = older_build("replace-fails");
                if !older {
                    replace_by(&build, "earlier");
                }
                let before = view(&build);
                let staging = Staging::start(&build).unwrap();
                write_run(staging.folder(), "new");
                let (mut rename, calls) = failing_at(failing);
                let result = staging.replace_with(&mut rename);
                if calls.get() <= failing {
                    assert!(result.is_ok(), "{:#}", result.err().unwrap());
                    assert_eq!(std::fs::read_to_string(build.join("report/misses.txt")).unwrap(), "new misses\n");
                    std::fs::remove_dir_all(&build).unwrap();
                    break;
                }
                let error = format!("{:#}", result.err().expect("a replacement whose rename failed was taken"));
                let kind = if older { "an older build" } else { "a build of generations" };
                println!("  replacement of {kind}, rename {failing} fails: {error}");
                assert_eq!(view(&build), before, "rename {failing} of the replacement changed the build");
                assert_eq!(generations(&build).len(), 1, "the failed run's generation is left behind");
                assert!(build.join(NEXT).symlink_metadata().is_err(), "the failed run's link is left behind");
                std::fs::remove_dir_all(&build).unwrap();
                failing += 1;
            }
            assert_eq!(failing, 1, "the replacement takes one rename");
        }
    }

    #[test]
    fn a_generation_that_misses_a_part_is_not_placed() {
        println!("staging: a run that wrote no misses list, or no Liberty, does not replace the build");
        for part in ["report/misses.txt", "liberty"] {
            let build = older_build("part");
            let before = view(&build);
            let staging = Staging::start(&build).unwrap();
            write_run(staging.folder(), "new");
            let path = staging.folder().join(part);
            if path.is_dir() {
                std::fs::remove_dir_all(&path).unwrap();
            } else {
                std::fs::remove_file(&path).unwrap();
            }
            let error = format!("{:#}", staging.replace().unwrap_err());
            println!("  without {part}: {error}");
            assert!(error.contains(part), "{error}");
            assert_eq!(view(&build), before);
            assert_eq!(generations(&build).len(), 1);
            std::fs::remove_dir_all(&build).unwrap();
        }
    }

    #[test]
    fn leftovers_are_cleared_at_the_start() {
        println!("staging: an old staging folder or file, an unfinished generation and a next link are cleared");
        for file in [true, false] {
            // leave an interrupted run behind
            let build = older_build("leftovers");
            replace_by(&build, "earlier");
            let before = view(&build);
            let old = build.join(OLD_STAGING);
            if file {
                std::fs::write(&old, "left behind").unwrap();
            } else {
                std::fs::create_dir_all(old.join("models")).unwrap();
                std::fs::write(old.join("models/leftover.json"), "{}").unwrap();
            }
            std::fs::create_dir_all(build.join("generations/7/models")).unwrap();
            std::fs::write(build.join("generations/unfinished"), "").unwrap();
            symlink("generations/7", &build.join(NEXT)).unwrap();

            // start and replace
            let staging = Staging::start(&build).unwrap();
            println!(
                "  staging left as a {}: generations {:?}",
                if file { "file" } else { "folder" },
                generations(&build)
            );
            assert!(old.symlink_metadata().is_err(), "the old staging is not cleared");
            assert!(build.join(NEXT).symlink_metadata().is_err(), "the next link is not cleared");
            assert_eq!(generations(&build), ["2", "3"]);
            assert_eq!(view(&build), before);
            write_run(staging.folder(), "new");
            staging.replace().unwrap();
            assert_eq!(generations(&build), ["3"]);
            std::fs::remove_dir_all(&build).unwrap();
        }
    }

    #[test]
    fn a_build_that_blocks_the_staging_is_refused_at_the_start() {
        println!("staging: anything where a folder, a link or nothing must be is refused by name, and stays");
        let cases: [(&str, fn(&Path)); 9] = [
            ("generations", |build| std::fs::write(build.join("generations"), "").unwrap()),
            ("report", |build| std::fs::write(build.join("report"), "").unwrap()),
            ("current", |build| std::fs::create_dir_all(build.join("current/models")).unwrap()),
            ("current", |build| symlink("/tmp", &build.join("current")).unwrap()),
            ("current", |build| symlink("generations/01", &build.join("current")).unwrap()),
            ("current.next", |build| std::fs::create_dir_all(build.join("current.next")).unwrap()),
            ("models", |build| std::fs::write(build.join("models"), "").unwrap()),
            ("liberty", |build| symlink("elsewhere", &build.join("liberty")).unwrap()),
            ("report/fit.md", |build| std::fs::create_dir_all(build.join("report/fit.md")).unwrap()),
        ];
        for (name, block) in cases {
            let build = build("blocked");
            block(&build);
            let kind = build.join(name).symlink_metadata().unwrap().file_type();
            let error = format!("{:#}", Staging::start(&build).err().expect("a blocked build was taken"));
            println!("  {name}: {error}");
            assert!(error.contains(&build.join(name).display().to_string()), "{error}");
            assert_eq!(build.join(name).symlink_metadata().unwrap().file_type(), kind, "{name} was changed");
            if build.join(GENERATIONS).is_dir() {
                assert!(generations(&build).is_empty(), "a refused start made a generation");
            }
            std::fs::remove_dir_all(&build).unwrap();
        }
    }

    #[test]
    fn a_copy_with_absolute_links_into_itself_is_replaced() {
        println!("staging: a copied build whose links name their places by absolute paths is taken and replaced");
        let build = older_build("absolute");
        replace_by(&build, "earlier");

        // Write every link as an absolute path to the same place, spelt through another name of
        // the build as a copy in another folder spells it.
        let alias = build.with_extension("alias");
        let _ = std::fs::remove_file(&alias);
        symlink(&build, &alias).unwrap();
        let generation = alias.join(GENERATIONS).join(generations(&build)[0].clone());
        std::fs::remove_file(build.join(CURRENT)).unwrap();
        symlink(&generation, &build.join(CURRENT)).unwrap();
        for (index, (name, target)) in LINKED.iter().enumerate() {
            // Write half through build/current and half past it, straight into the generation.
            let path = build.join(name);
            let absolute =
                if index % 2 == 0 { generation.join(name) } else { alias.join(name).parent().unwrap().join(target) };
            std::fs::remove_file(&path).unwrap();
            symlink(&absolute, &path).unwrap();
        }
        let before = view(&build);
        assert_eq!(before[Path::new("report/misses.txt")], b"earlier misses\n");

        // replace it
        replace_by(&build, "new");
        let after = view(&build);
        println!("  replaced: generations {:?}, {} files", generations(&build), after.len());
        assert_eq!(after[Path::new("report/misses.txt")], b"new misses\n");
        assert_eq!(after[Path::new("liberty/guts__tt_025C_1v80.lib")], b"/* new */\n");
        assert_eq!(after[Path::new("report/fit.md")], b"# new\n");
        assert_eq!(after[Path::new(&format!("models/{CELL}/cell.json"))], b"{\"generated\": \"new\"}\n");
        assert_eq!(std::fs::read_link(build.join(CURRENT)).unwrap(), Path::new("generations/3"));
        for (name, target) in LINKED {
            assert_eq!(std::fs::read_link(build.join(name)).unwrap(), Path::new(target), "{name}");
        }

        // refuse an absolute link to another build's generation
        let other = older_build("absolute-other");
        replace_by(&other, "other");
        let elsewhere = other.join(GENERATIONS).join(generations(&other)[0].clone());
        std::fs::remove_file(build.join(CURRENT)).unwrap();
        symlink(&elsewhere, &build.join(CURRENT)).unwrap();
        let error = format!("{:#}", Staging::start(&build).err().expect("a link to another build was taken"));
        println!("  {error}");
        assert!(error.contains("must be a link into"), "{error}");
        std::fs::remove_dir_all(&build).unwrap();
        std::fs::remove_dir_all(&other).unwrap();
        std::fs::remove_file(&alias).unwrap();
    }

    #[test]
    fn a_real_folder_made_after_the_start_is_not_replaced_around() {
        println!("staging: a models folder made in place of its link while the run went on stops the replacement");
        let build = older_build("made-after");
        replace_by(&build, "earlier");
        let staging = Staging::start(&build).unwrap();
        write_run(staging.folder(), "new");
        std::fs::remove_file(build.join("models")).unwrap();
        write_run(&build.join("made"), "made");
        std::fs::rename(build.join("made/models"), build.join("models")).unwrap();
        let before = view(&build);
        let error = format!("{:#}", staging.replace().unwrap_err());
        println!("  {error}");
        assert!(error.contains("must be a link to current/models"), "{error}");
        assert_eq!(view(&build), before);
        std::fs::remove_dir_all(&build).unwrap();
    }

    #[test]
    fn a_removed_link_is_made_again() {
        println!(
            "staging: a run after one that removed build/liberty, or stopped before linking build/models, links them"
        );
        // remove the links
        let build = older_build("relink");
        replace_by(&build, "earlier");
        std::fs::remove_dir_all(build.join("liberty")).unwrap();
        std::fs::remove_file(build.join("models")).unwrap();
        assert!(build.join("current/liberty").is_dir(), "removing the link removed the library");

        // start from the current models
        let staging = Staging::start(&build).unwrap();
        let summary = staging.folder().join("models").join(CELL).join("cell.json");
        assert_eq!(std::fs::read_to_string(summary).unwrap(), "{\"generated\": \"earlier\"}\n");
        write_run(staging.folder(), "new");
        staging.replace().unwrap();
        assert_eq!(std::fs::read_to_string(build.join("liberty/guts__tt_025C_1v80.lib")).unwrap(), "/* new */\n");
        assert_eq!(
            std::fs::read_to_string(build.join("models").join(CELL).join("A_Y_rise_delay.json")).unwrap(),
            "new model\n"
        );
        std::fs::remove_dir_all(&build).unwrap();
    }
}
