//! `tilesizer check stability` and `tilesizer check supply` when they cannot run: each must
//! fail in one line, never pass.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Output;

const CHECKS: [&str; 2] = ["stability", "supply"];

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("bench_checks").join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn check(what: &str, netlist: &Path, design: &Path) -> Output {
    std::process::Command::new(env!("CARGO_BIN_EXE_tilesizer"))
        .args(["check", what, "--netlist"])
        .arg(netlist)
        .arg("--design")
        .arg(design)
        .output()
        .unwrap()
}

fn assert_fails(output: &Output, says: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "passed: {}", String::from_utf8_lossy(&output.stdout));
    assert_eq!(stderr.lines().count(), 1, "not one line: {stderr}");
    assert!(stderr.contains(says), "'{says}' missing from: {stderr}");
}

/// A design file of the given corners, each with the same prediction
fn design(dir: &Path, corners: &[&str]) -> PathBuf {
    let listed: Vec<String> = corners.iter().map(|c| format!(r#"{{"corner": "{c}", "phase_margin": 66.2, "phase_margin_expected": 71.3, "phase_margin_schematic": 67.9, "phase_margin_expected_schematic": 72.6, "solution": {{"supply": 9.5e-4}}}}"#)).collect();
    let path = dir.join("tia/design.json");
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    fs::write(&path, format!("{{\"corners\": [{}]}}\n", listed.join(", "))).unwrap();
    path
}

#[test]
fn missing_design_file_fails() {
    let dir = scratch("no_design");
    for what in CHECKS {
        assert_fails(&check(what, &dir.join("tia.spice"), &dir.join("tia/design.json")), "run tilesizer size tia first");
    }
}

#[test]
fn garbled_design_file_fails() {
    let dir = scratch("garbled");
    let path = design(&dir, &["tt"]);
    fs::write(&path, "{\"corners\": [{\"corner\": \"tt\", \"phase_margin\": 66.x}]}\n").unwrap();
    for what in CHECKS {
        assert_fails(&check(what, &dir.join("tia.spice"), &path), "design.json: not a design file: invalid number at line 1");
    }
}

#[test]
fn missing_corner_fails() {
    let dir = scratch("corner");
    let path = design(&dir, &["tt", "ss_hot", "ss_cold", "ff_cold", "fs_cold"]);
    assert_fails(&check("supply", &dir.join("tia.spice"), &path), "no sf_hot corner");
    let path = design(&dir, &["ss_hot"]);
    assert_fails(&check("stability", &dir.join("tia.spice"), &path), "no tt corner");
}

#[test]
fn missing_bench_fails() {
    let dir = scratch("no_bench");
    let path = design(&dir, &["tt", "ss_hot", "ss_cold", "ff_cold", "sf_hot", "fs_cold"]);
    assert_fails(&check("stability", &dir.join("tia.spice"), &path), "loop.sp; run tilesizer size tia first");
    assert_fails(&check("supply", &dir.join("tia.spice"), &path), "dc.sp; run tilesizer size tia first");
}

#[test]
fn missing_netlist_fails() {
    let dir = scratch("no_netlist");
    let path = design(&dir, &["tt", "ss_hot", "ss_cold", "ff_cold", "sf_hot", "fs_cold"]);
    let benches = dir.join("tia/benches");
    fs::create_dir_all(&benches).unwrap();
    for bench in ["loop", "dc"] {
        fs::write(benches.join(format!("{bench}.sp")), format!("* {bench}: stand-in\n.end\n")).unwrap();
    }
    for what in CHECKS {
        assert_fails(&check(what, &dir.join("tia.spice"), &path), "cannot find");
    }
}
