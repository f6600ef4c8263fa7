// Build folder lock

use anyhow::{anyhow, bail, ensure, Context, Error, Result};
use std::io::{ErrorKind, Write};
use std::path::{Path, PathBuf};

const FILE: &str = "guts.lock";

/// Lock file that keeps a second guts command out of a build folder, removed on drop
pub struct Lock {
    path: PathBuf,
}

/// Process id and command line written in a lock file
struct Holder {
    pid: u32,
    command: String,
}

impl Lock {
    /// Take the lock of a build folder for a command. A lock whose process no longer runs is taken over.
    pub fn take(build: &Path, command: &str) -> Result<Lock> {
        // try the lock file
        std::fs::create_dir_all(build).with_context(|| format!("making the build folder {}", build.display()))?;
        let path = build.join(FILE);
        if let Some(lock) = Lock::create(&path, command)? {
            return Ok(lock);
        }

        // refuse a running holder
        let holder = Holder::read(&path)?;
        if holder.runs() {
            return Err(in_use(build, &holder));
        }

        // take over a stale lock
        eprintln!(
            "guts: note: taking over {}, whose process {} ({}) no longer runs",
            path.display(),
            holder.pid,
            holder.command
        );
        if let Err(error) = std::fs::remove_file(&path) {
            ensure!(error.kind() == ErrorKind::NotFound, "removing {}: {error}", path.display());
        }

        // Create it once more. Another command that found the same stale lock may have taken it first.
        match Lock::create(&path, command)? {
            Some(lock) => Ok(lock),
            None => Err(in_use(build, &Holder::read(&path)?)),
        }
    }

    /// The lock, or none when the file already exists
    fn create(path: &Path, command: &str) -> Result<Option<Lock>> {
        // create the file only if it is new
        let mut file = match std::fs::OpenOptions::new().write(true).create_new(true).open(path) {
            Ok(file) => file,
            Err(error) if error.kind() == ErrorKind::AlreadyExists => return Ok(None),
            Err(error) => return Err(error).with_context(|| format!("creating {}", path.display())),
        };

        // write the holder, or remove a half-written file
        if let Err(error) = writeln!(file, "{}\n{}", std::process::id(), command.replace('\n', " ")) {
            let _ = std::fs::remove_file(path);
            return Err(error).with_context(|| format!("writing {}", path.display()));
        }
        Ok(Some(Lock { path: path.to_path_buf() }))
    }
}

impl Drop for Lock {
    fn drop(&mut self) {
        // leave a lock that another command has taken over
        let own = Holder::read(&self.path).is_ok_and(|holder| holder.pid == std::process::id());
        if own {
            let _ = std::fs::remove_file(&self.path);
        }
    }
}

impl Holder {
    fn read(path: &Path) -> Result<Holder> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let mut lines = text.lines();
        let pid = lines.next().and_then(|line| line.trim().parse::<u32>().ok());
        match (pid, lines.next()) {
            (Some(pid), Some(command)) => Ok(Holder { pid, command: command.to_string() }),
            _ => bail!(
                "{} holds no process id and command. Remove it if no guts command works on {}, or give another --build.",
                path.display(),
                path.parent().unwrap_or(path).display()
            ),
        }
    }

    fn runs(&self) -> bool {
        Path::new("/proc").join(self.pid.to_string()).exists()
    }
}

fn in_use(build: &Path, holder: &Holder) -> Error {
    anyhow!(
        "the build folder {} is in use by guts process {} ({}). Wait for it to finish, or give another --build.",
        build.display(),
        holder.pid,
        holder.command
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("guts-lock-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    #[test]
    fn live_holder_refuses_a_second_taker() {
        println!("a lock held by a running process refuses a second taker");
        let build = folder("live");
        let _held = Lock::take(&build, "guts run --cells first").unwrap();
        let error = format!("{:#}", Lock::take(&build, "guts check unseen").err().expect("a second lock was taken"));
        println!("  {error}");
        assert!(error.contains(&build.display().to_string()), "the message does not name the folder");
        assert!(error.contains(&std::process::id().to_string()), "the message does not name the holder's pid");
        assert!(error.contains("guts run --cells first"), "the message does not name the holder's command");
        assert!(error.contains("--build"), "the message does not say what to do");
    }

    #[test]
    fn stale_holder_is_taken_over() {
        println!("a lock whose process no longer runs is taken over");
        let build = folder("stale");
        std::fs::create_dir_all(&build).unwrap();
        let path = build.join(FILE);
        std::fs::write(&path, format!("{}\nguts run\n", i32::MAX)).unwrap();
        let _held = Lock::take(&build, "guts check tables").unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert_eq!(text, format!("{}\nguts check tables\n", std::process::id()));
    }

    #[test]
    fn lock_file_is_removed_on_drop() {
        println!("the lock file goes when the lock is dropped");
        let build = folder("drop");
        let held = Lock::take(&build, "guts run").unwrap();
        assert!(build.join(FILE).is_file());
        drop(held);
        assert!(!build.join(FILE).exists(), "the lock file outlived its lock");
        let _again = Lock::take(&build, "guts run").unwrap();
    }

    #[test]
    fn garbled_lock_file_is_refused() {
        println!("a garbled lock file is refused and left in place");
        let build = folder("garbled");
        std::fs::create_dir_all(&build).unwrap();
        let path = build.join(FILE);
        std::fs::write(&path, "not a lock\n").unwrap();
        let error = format!("{:#}", Lock::take(&build, "guts run").err().expect("a garbled lock was taken over"));
        println!("  {error}");
        assert!(error.contains(FILE), "the message does not name the lock file");
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "not a lock\n");
    }
}
