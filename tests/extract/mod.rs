//! `signoff extract` of one drawn cell, for the tests that simulate extracted cells.

use std::fs;
use std::os::unix::process::CommandExt as _;
use std::path::Path;
use std::process::Command;
use std::thread;
use std::time::{Duration, Instant};

use anyhow::{anyhow, bail, Context, Result};

/// Runs `signoff extract` of one cell from the top of the repository with its logs and its
/// netlist in `folder`, and returns the netlist's text
pub fn extract(program: &str, config: &str, cell: &str, folder: &Path, limit: Duration) -> Result<String> {
    fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let log_path = folder.join("extract.log");
    let log = fs::File::create(&log_path).with_context(|| format!("cannot write {}", log_path.display()))?;
    let mut child = Command::new(program)
        .args(["extract", "-j", "1", "--out"])
        .arg(folder.join("out"))
        .arg("--to")
        .arg(folder)
        .args([config, cell])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .stdout(log.try_clone()?)
        .stderr(log)
        .process_group(0)
        .spawn()
        .map_err(|e| anyhow!("cannot start {program}: {e}"))?;

    // Magic runs under signoff, so a time-out kills the whole process group
    let start = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait()? {
            break status;
        }
        if start.elapsed() > limit {
            let _ = Command::new("kill").args(["-KILL", "--", &format!("-{}", child.id())]).status();
            let _ = child.wait();
            bail!("signoff extract {cell} took more than {} s (log in {})", limit.as_secs_f64(), log_path.display());
        }
        thread::sleep(Duration::from_millis(100));
    };

    let said = fs::read_to_string(&log_path).unwrap_or_default();
    if !status.success() {
        bail!("signoff extract {cell} failed with {status}: {}", said.trim());
    }
    let netlist = folder.join(format!("{cell}.spice"));
    fs::read_to_string(&netlist).with_context(|| format!("signoff extract {cell} wrote no {}", netlist.display()))
}
