// Result cache

use super::deck::Attempt;
use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Entry {
    pub key: String,
    pub values: Vec<f64>,
    pub attempts_used: usize,
}

/// Results stored under the SHA-256 of everything that can change them
pub struct Cache {
    folder: PathBuf,
    /// Model library hash, ngspice version and measurement version
    context: String,
    /// Kit folder, which keys replace by a placeholder
    kit_folder: String,
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

/// Content hash of every file under the model library's folder
pub fn model_library_hash(library: &Path) -> Result<String> {
    let folder = library.parent().context("model library has no folder")?;
    // list every file below it
    let mut files = Vec::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(current) = pending.pop() {
        for entry in std::fs::read_dir(&current).with_context(|| format!("reading {}", current.display()))? {
            let path = entry?.path();
            if path.is_dir() {
                pending.push(path);
            } else {
                files.push(path);
            }
        }
    }

    // check the library is there
    ensure!(files.iter().any(|file| file == library), "model library {} is missing", library.display());

    // hash names and contents
    files.sort();
    let mut hasher = Sha256::new();
    for file in files {
        let relative = file.strip_prefix(folder).unwrap_or(&file);
        hasher.update(relative.to_string_lossy().as_bytes());
        hasher.update([0]);
        hasher.update(std::fs::read(&file).with_context(|| format!("reading {}", file.display()))?);
        hasher.update([0]);
    }
    Ok(hex(&hasher.finalize()))
}

/// Content hash of one file
pub fn file_hash(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
    Ok(hex(&Sha256::digest(bytes)))
}

/// A deck with the kit's folder replaced by a placeholder, so that an
/// identical kit at another path gives the same key. The content of the
/// files that the deck names is part of the cache's context instead.
pub fn relative_to_kit(deck: &str, kit_folder: &str) -> String {
    if kit_folder.is_empty() {
        return deck.to_string();
    }
    deck.replace(kit_folder, "$KIT")
}

/// Count of temporary files of this process, so that two threads never share one
static TEMPORARY: std::sync::atomic::AtomicU64 = std::sync::atomic::AtomicU64::new(0);

impl Cache {
    /// A cache of the results of decks under one kit folder, whose model
    /// library and netlists have the given content hash
    pub fn new(folder: &Path, kit_folder: &Path, content_hash: &str, ngspice_version: &str) -> Result<Cache> {
        std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
        let context =
            format!("kit {content_hash}\nngspice {ngspice_version}\nmeasure {}\n", crate::measure::MEASURE_VERSION);
        let kit_folder = kit_folder.to_str().context("the kit folder is not UTF-8")?.trim_end_matches('/').to_string();
        Ok(Cache { folder: folder.to_path_buf(), context, kit_folder })
    }

    pub fn key(&self, deck: &str, attempts: &[Attempt]) -> Result<String> {
        let mut hasher = Sha256::new();
        hasher.update(self.context.as_bytes());
        hasher.update(b"deck\n");
        hasher.update(relative_to_kit(deck, &self.kit_folder).as_bytes());
        hasher.update(b"\nattempts\n");
        hasher.update(serde_json::to_string(attempts)?.as_bytes());
        Ok(hex(&hasher.finalize()))
    }

    fn path(&self, key: &str) -> PathBuf {
        self.folder.join(&key[..2]).join(format!("{key}.json"))
    }

    /// A stored result. An entry that does not parse is an error, not a miss.
    pub fn get(&self, key: &str) -> Result<Option<Entry>> {
        // read the entry file
        let path = self.path(key);
        let text = match std::fs::read_to_string(&path) {
            Ok(text) => text,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(None),
            Err(error) => return Err(error).with_context(|| format!("reading cache entry {}", path.display())),
        };

        // refuse a garbled entry
        let entry: Entry = serde_json::from_str(&text)
            .with_context(|| format!("cache entry {} does not parse; delete it to simulate again", path.display()))?;
        if entry.key != key {
            bail!("cache entry {} holds key {}", path.display(), entry.key);
        }
        if entry.values.iter().any(|value| !value.is_finite()) {
            bail!("cache entry {} holds a value that is not finite", path.display());
        }
        Ok(Some(entry))
    }

    /// Store a result by writing a temporary file and renaming it. The rename keeps two workers
    /// from leaving a torn entry.
    pub fn put(&self, entry: &Entry) -> Result<()> {
        // write a temporary file
        let path = self.path(&entry.key);
        let folder = path.parent().unwrap();
        std::fs::create_dir_all(folder)?;
        let count = TEMPORARY.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let temporary = folder.join(format!(".{}.{}.{count}.tmp", entry.key, std::process::id()));
        std::fs::write(&temporary, serde_json::to_string(entry)?)
            .with_context(|| format!("writing {}", temporary.display()))?;

        // rename it into place
        std::fs::rename(&temporary, &path).with_context(|| format!("renaming into {}", path.display()))?;
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("guts-cache-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    #[test]
    fn round_trip_and_key_changes() {
        println!("cache round trip");
        let folder = scratch("trip");
        let cache = Cache::new(&folder, Path::new("/kits/a"), "abc", "ngspice-45").unwrap();
        // miss, store and read back
        let key = cache.key("* deck\n.end", &[]).unwrap();
        assert!(cache.get(&key).unwrap().is_none());
        let entry = Entry { key: key.clone(), values: vec![0.1, 0.2], attempts_used: 1 };
        cache.put(&entry).unwrap();
        assert_eq!(cache.get(&key).unwrap(), Some(entry));

        // vary each key part
        assert_ne!(key, cache.key("* deck 2\n.end", &[]).unwrap());
        let other = Cache::new(&folder, Path::new("/kits/a"), "abd", "ngspice-45").unwrap();
        assert_ne!(key, other.key("* deck\n.end", &[]).unwrap());
        let other = Cache::new(&folder, Path::new("/kits/a"), "abc", "ngspice-44").unwrap();
        assert_ne!(key, other.key("* deck\n.end", &[]).unwrap());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn key_follows_the_kit_content_not_its_path() {
        println!("cache key: the same kit at another path keeps its keys, other content moves them");
        let folder = scratch("path");
        let here = Cache::new(&folder, Path::new("/opt/kits/sky130A"), "abc", "ngspice-45").unwrap();
        let there = Cache::new(&folder, Path::new("/home/user/sky130A/"), "abc", "ngspice-45").unwrap();
        let deck = |root: &str| format!("* deck\n.lib {root}/libs.tech/combined/sky130.lib.spice tt\n.end");
        let key = here.key(&deck("/opt/kits/sky130A"), &[]).unwrap();
        assert_eq!(key, there.key(&deck("/home/user/sky130A"), &[]).unwrap());

        // another library section or another kit content moves the key
        assert_ne!(key, here.key(&deck("/opt/kits/sky130A").replace(" tt", " ff"), &[]).unwrap());
        let changed = Cache::new(&folder, Path::new("/opt/kits/sky130A"), "abd", "ngspice-45").unwrap();
        assert_ne!(key, changed.key(&deck("/opt/kits/sky130A"), &[]).unwrap());
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn garbled_entry_is_an_error() {
        println!("garbled cache entry");
        let folder = scratch("garbled");
        let cache = Cache::new(&folder, Path::new("/kits/a"), "abc", "ngspice-45").unwrap();
        let key = cache.key("* deck\n.end", &[]).unwrap();
        let path = cache.path(&key);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, "{\"key\": \"").unwrap();
        let error = cache.get(&key).unwrap_err();
        assert!(format!("{error:#}").contains("does not parse"), "{error:#}");

        // refuse another key's entry
        std::fs::write(&path, "{\"key\": \"other\", \"values\": [1.0], \"attempts_used\": 1}").unwrap();
        assert!(cache.get(&key).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
