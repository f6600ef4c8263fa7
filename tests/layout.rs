// Module imports

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// Every source file under src/ by its module path (plan::arcs)
fn modules() -> BTreeMap<String, PathBuf> {
    // walk the source tree
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let mut found = BTreeMap::new();
    let mut pending = vec![root.clone()];
    while let Some(folder) = pending.pop() {
        for entry in std::fs::read_dir(&folder).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                pending.push(path);
                continue;
            }

            // name files by module path
            let relative = path.strip_prefix(&root).unwrap().with_extension("");
            let mut parts: Vec<String> = relative.iter().map(|part| part.to_string_lossy().into_owned()).collect();
            if parts.last().map(String::as_str) == Some("mod") {
                parts.pop();
            }
            let name = parts.join("::");

            // skip lib, main and tests
            if !["lib", "main"].contains(&name.as_str()) && parts.last().map(String::as_str) != Some("tests") {
                found.insert(name, path);
            }
        }
    }
    found
}

/// Test files of the source tree (src/fit/tests.rs), which `modules` leaves out
fn test_files() -> Vec<PathBuf> {
    let mut found = Vec::new();
    let mut pending = vec![Path::new(env!("CARGO_MANIFEST_DIR")).join("src")];
    while let Some(folder) = pending.pop() {
        for entry in std::fs::read_dir(&folder).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                pending.push(path);
            } else if path.file_stem().is_some_and(|stem| stem == "tests") {
                found.push(path);
            }
        }
    }
    found
}

/// Source without its test module, which may reach back into its parent
fn product_code(text: &str) -> &str {
    text.find("#[cfg(test)]\nmod tests").map_or(text, |at| &text[..at])
}

/// Paths that follow `crate::` or `super::`, with braced groups expanded
fn paths_after(text: &str, prefix: &str) -> Vec<Vec<String>> {
    let mut paths = Vec::new();
    let mut rest = text;
    while let Some(at) = rest.find(prefix) {
        let before = rest[..at].chars().last();
        rest = &rest[at + prefix.len()..];

        // skip prefixes inside other names
        if before.is_some_and(|c| c.is_alphanumeric() || c == '_' || c == ':') {
            continue;
        }
        expand(rest, Vec::new(), &mut paths);
    }
    paths
}

/// Expand one path or group at the start of `text`
fn expand(text: &str, head: Vec<String>, paths: &mut Vec<Vec<String>>) {
    let text = text.trim_start();

    // expand a braced group
    if let Some(group) = text.strip_prefix('{') {
        let mut depth = 1;
        let mut start = 0;
        for (index, c) in group.char_indices() {
            match c {
                '{' => depth += 1,
                '}' | ',' if depth == 1 => {
                    expand(&group[start..index], head.clone(), paths);
                    start = index + 1;
                    if c == '}' {
                        return;
                    }
                }
                '}' => depth -= 1,
                _ => {}
            }
        }
        return;
    }

    // take the next name
    let word: String = text.chars().take_while(|c| c.is_alphanumeric() || *c == '_').collect();
    if word.is_empty() {
        if !head.is_empty() {
            paths.push(head);
        }
        return;
    }

    // follow a :: onward
    let mut path = head;
    path.push(word.clone());
    match text[word.len()..].strip_prefix("::") {
        Some(more) => expand(more, path, paths),
        None => paths.push(path),
    }
}

/// Longest known module at the start of a path
fn resolve(path: &[String], known: &BTreeMap<String, PathBuf>) -> Option<String> {
    (1..=path.len()).rev().map(|length| path[..length].join("::")).find(|name| known.contains_key(name))
}

/// Imports of every module, by module
fn imports() -> BTreeMap<String, BTreeSet<String>> {
    let known = modules();
    let mut graph = BTreeMap::new();
    for (name, path) in &known {
        // read the product code
        let text = std::fs::read_to_string(path).unwrap();
        let code = product_code(&text);

        // resolve crate and super paths
        let mut parent: Vec<String> = name.split("::").map(str::to_string).collect();
        parent.pop();
        let mut targets = BTreeSet::new();
        for path in paths_after(code, "crate::") {
            targets.extend(resolve(&path, &known));
        }
        for path in paths_after(code, "super::") {
            let mut full = parent.clone();
            full.extend(path);
            targets.extend(resolve(&full, &known));
        }

        // A folder module names its own children without a prefix.
        if path.ends_with("mod.rs") {
            let depth = name.matches("::").count() + 1;
            for child in known
                .keys()
                .filter(|child| child.starts_with(&format!("{name}::")) && child.matches("::").count() == depth)
            {
                let last = child.rsplit("::").next().unwrap();
                if !paths_after(code, &format!("{last}::")).is_empty() {
                    targets.insert(child.clone());
                }
            }
        }

        // record the module's imports
        targets.remove(name);
        graph.insert(name.clone(), targets);
    }
    graph
}

/// A cycle of imports, if there is one, by depth-first search
fn find_cycle(graph: &BTreeMap<String, BTreeSet<String>>) -> Option<Vec<String>> {
    fn visit(
        node: &str,
        graph: &BTreeMap<String, BTreeSet<String>>,
        state: &mut BTreeMap<String, u8>,
        stack: &mut Vec<String>,
    ) -> Option<Vec<String>> {
        // mark the node in progress
        state.insert(node.to_string(), 1);
        stack.push(node.to_string());

        // follow each import
        for next in graph.get(node).into_iter().flatten() {
            match state.get(next.as_str()) {
                Some(1) => {
                    let start = stack.iter().position(|item| item == next).unwrap();
                    let mut cycle = stack[start..].to_vec();
                    cycle.push(next.clone());
                    return Some(cycle);
                }
                Some(_) => {}
                None => {
                    if let Some(cycle) = visit(next, graph, state, stack) {
                        return Some(cycle);
                    }
                }
            }
        }

        // mark it done
        stack.pop();
        state.insert(node.to_string(), 2);
        None
    }

    // search from every node
    let mut state = BTreeMap::new();
    for node in graph.keys() {
        if !state.contains_key(node) {
            if let Some(cycle) = visit(node, graph, &mut state, &mut Vec::new()) {
                return Some(cycle);
            }
        }
    }
    None
}

#[test]
fn no_module_imports_one_that_imports_it_back() {
    println!("module imports: no pair and no longer cycle");
    let graph = imports();
    for (name, targets) in &graph {
        println!("  {name} -> {}", targets.iter().cloned().collect::<Vec<_>>().join(", "));
    }
    let cycle = find_cycle(&graph);
    assert!(cycle.is_none(), "modules import each other: {}", cycle.unwrap().join(" -> "));

    // No two stages, each a file or folder, import each other. Test modules
    // count here too, because a test that reaches back still ties the stages.
    let top = |name: &str| name.split("::").next().unwrap().to_string();
    let known = modules();
    let mut stages: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
    for (name, targets) in &graph {
        let entry = stages.entry(top(name)).or_default();
        entry.extend(targets.iter().map(|target| top(target)).filter(|target| *target != top(name)));
        let text = std::fs::read_to_string(&known[name]).unwrap();
        for path in paths_after(&text, "crate::") {
            if known.contains_key(&path[0]) && path[0] != top(name) {
                entry.insert(path[0].clone());
            }
        }
    }
    // add the test files of a folder, which name other stages too
    for path in test_files() {
        let relative = path.strip_prefix(Path::new(env!("CARGO_MANIFEST_DIR")).join("src")).unwrap();
        let stage = relative.iter().next().unwrap().to_string_lossy().into_owned();
        let text = std::fs::read_to_string(&path).unwrap();
        let entry = stages.entry(stage.clone()).or_default();
        for path in paths_after(&text, "crate::") {
            if known.contains_key(&path[0]) && path[0] != stage {
                entry.insert(path[0].clone());
            }
        }
    }
    for (stage, targets) in &stages {
        for target in targets {
            assert!(!stages[target].contains(stage), "src/{stage} and src/{target} import each other");
        }
    }
}

#[test]
fn planted_cycles_are_found() {
    println!("a pair and a longer cycle are found, a chain is not");
    // build a graph from edges
    let graph = |edges: &[(&str, &str)]| {
        let mut graph: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
        for (from, to) in edges {
            graph.entry(from.to_string()).or_default().insert(to.to_string());
            graph.entry(to.to_string()).or_default();
        }
        graph
    };

    // find pairs and longer cycles
    assert!(find_cycle(&graph(&[("a", "b"), ("b", "a")])).is_some());
    assert!(find_cycle(&graph(&[("b", "a"), ("a", "b")])).is_some());
    assert!(find_cycle(&graph(&[("a", "b"), ("b", "c"), ("c", "a")])).is_some());

    // find none in a chain
    assert!(find_cycle(&graph(&[("a", "b"), ("b", "c"), ("a", "c")])).is_none());
}

#[test]
fn import_reader_sees_crate_super_and_groups() {
    println!("the import reader sees crate, super and grouped paths");
    let text = "use crate::plan::{self, arcs::{Arc, CellPlan}};\nuse super::compare::verdict;\nlet x = crate::measure::apply(a);\n";
    let crate_paths = paths_after(text, "crate::");
    assert!(crate_paths.contains(&vec!["plan".to_string(), "self".to_string()]));

    // resolve to known modules
    assert!(crate_paths.contains(&vec!["plan".to_string(), "arcs".to_string(), "Arc".to_string()]));
    assert!(crate_paths.contains(&vec!["measure".to_string(), "apply".to_string()]));
    assert_eq!(paths_after(text, "super::"), vec![vec!["compare".to_string(), "verdict".to_string()]]);
    let mut known = BTreeMap::new();
    known.insert("plan".to_string(), PathBuf::new());
    known.insert("plan::arcs".to_string(), PathBuf::new());
    assert_eq!(resolve(&["plan".into(), "arcs".into(), "Arc".into()], &known).as_deref(), Some("plan::arcs"));
    assert_eq!(resolve(&["plan".into(), "Shipped".into()], &known).as_deref(), Some("plan"));
    assert_eq!(resolve(&["fit".into()], &known), None);
}
