use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("cli").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn layout(dir: &Path, args: &[&str], pdk_root: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_tilesizer"));
    command
        .args(["layout", "tia", "--gds"])
        .arg(dir.join("tia.gds"))
        .arg("--netlist")
        .arg(dir.join("tia_input.spice"))
        .args(args);
    match pdk_root {
        Some(root) => command.env("PDK_ROOT", root),
        None => command.env_remove("PDK_ROOT"),
    };
    command.output().unwrap()
}

fn kit() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("the tests need PDK_ROOT with ihp-sg13g2"))
}

/// A refused request exits non-zero with one line on stderr and writes nothing.
fn assert_refused(dir: &Path, output: &Output, says: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "accepted: {stderr}");
    assert_eq!(stderr.lines().count(), 1, "not one line: {stderr}");
    assert!(stderr.contains(says), "'{says}' missing from: {stderr}");
    assert!(std::fs::read_dir(dir).unwrap().next().is_none(), "files left in {}", dir.display());
}

#[test]
fn default_layout_writes_both_views() {
    let dir = scratch("default");
    let output = layout(&dir, &[], Some(&kit()));
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(std::fs::metadata(dir.join("tia.gds")).unwrap().len() > 1000);
    let schematic = std::fs::read_to_string(dir.join("tia_input.spice")).unwrap();
    assert!(schematic.contains("w=226.56u l=0.6u ng=24"), "{schematic}");

    // the default pair is the one that the sizing gives the default request
    let sized = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/netlist/tia.spice")).unwrap();
    let pair = |text: &str| text.lines().filter(|line| line.starts_with("XM1a ") || line.starts_with("XM1b ")).map(str::to_string).collect::<Vec<_>>();
    assert_eq!(pair(&schematic), pair(&sized));
    assert_eq!(pair(&sized).len(), 2);
}

#[test]
fn garbled_width_is_refused() {
    let dir = scratch("garbled");
    assert_refused(&dir, &layout(&dir, &["--w", "5x"], Some(&kit())), "'5x' is not a length");
}

#[test]
fn zero_and_negative_sizes_are_refused() {
    for (i, args) in [["--w", "0"], ["--w", "-5u"], ["--l", "0"], ["--l", "-0.5u"], ["--fingers", "0"], ["--fingers", "-4"]]
        .iter()
        .enumerate()
    {
        let dir = scratch(&format!("size{i}"));
        let output = layout(&dir, args, Some(&kit()));
        assert_refused(&dir, &output, args[0]);
    }
}

#[test]
fn fingers_that_break_the_centroid_are_refused() {
    let dir = scratch("fingers");
    assert_refused(&dir, &layout(&dir, &["--fingers", "6"], Some(&kit())), "multiple of 4");
}

#[test]
fn pdk_root_without_the_kit_is_refused() {
    let dir = scratch("nokit");
    let empty = scratch("nokit-root");
    std::fs::create_dir_all(empty.join("nokit")).unwrap();
    let output = layout(&dir, &[], Some(&empty));
    assert_refused(&dir, &output, "holds no ihp-sg13g2");
}

#[test]
fn missing_pdk_root_is_refused() {
    let dir = scratch("unset");
    assert_refused(&dir, &layout(&dir, &[], None), "PDK_ROOT is not set");
}
