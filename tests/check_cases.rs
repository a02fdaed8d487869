// The layout checks on the drawn cell, on the planted cases and on files that cannot be read.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use tilesizer::check;
use tilesizer::layout::tia_input::{self, PairSize};
use tilesizer::layout::{gds, Cell};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("check_cases");
    fs::create_dir_all(&dir).unwrap();
    dir.join(name)
}

fn tilesizer_check(path: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_tilesizer")).args(["check", "tia", "--gds"]).arg(path).output().unwrap()
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

#[test]
fn drawn_cell_passes_both_checks() {
    for (name, size) in [
        ("default.gds", PairSize::default()),
        ("small.gds", PairSize { fingers: 4, w: 1000, l: 400 }),
        ("wide.gds", PairSize { fingers: 32, w: 2000, l: 1000 }),
    ] {
        let path = scratch(name);
        gds::write(&path, "tia", &[tia_input::draw(&size).unwrap()]).unwrap();
        let report = check::run(&path).unwrap();
        assert_eq!(report.failures(), 0, "{size:?}: {:?}", report.lines());
        let detail = &report.outcome("centroid").unwrap().detail;
        let per_device = format!("{} gates", size.fingers);
        assert!(detail.contains(&format!("A (inp) {per_device}")) && detail.contains(&format!("B (inn) {per_device}")), "{detail}");
        assert!(detail.contains("4 dummies"), "{detail}");
    }
}

#[test]
fn command_passes_the_drawn_cell() {
    let path = scratch("command.gds");
    gds::write(&path, "tia", &[tia_input::draw(&PairSize::default()).unwrap()]).unwrap();
    let output = tilesizer_check(&path);
    let stdout = text(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", text(&output.stderr));
    let lines: Vec<&str> = stdout.lines().collect();
    assert_eq!(lines.len(), 2, "{stdout}");
    assert!(lines[0].starts_with("ring: pass ") && lines[0].contains("closes around 36 gates"), "{stdout}");
    assert!(lines[1].starts_with("centroid: pass ") && lines[1].contains("A minus B 0 nm in x and 0 nm in y"), "{stdout}");
}

/// The reported centroids against a hand calculation of the default row. A row holds
/// 16 fingers and 2 dummies of 0.5 um at a pitch of 0.88 um, with 0.34 um of outer
/// diffusion at each end, so it is 0.34 + 18 x 0.5 + 17 x 0.38 + 0.34 = 16.14 um wide.
/// Both devices sit at its middle, 8.07 um, and on the channel's centre line, y = 0.
#[test]
fn reported_centroid_matches_the_hand_calculation() {
    let path = scratch("hand.gds");
    gds::write(&path, "tia", &[tia_input::draw(&PairSize::default()).unwrap()]).unwrap();
    let report = check::run(&path).unwrap();
    let detail = &report.outcome("centroid").unwrap().detail;
    assert!(detail.contains("A (inp) 16 gates at (8.07, 0) um"), "{detail}");
    assert!(detail.contains("B (inn) 16 gates at (8.07, 0) um"), "{detail}");
}

/// Each planted case: the check that must fail and what it must say
const CASES: [(&str, &str, &[&str]); 5] = [
    ("ring_gap.gds", "ring", &["leaks out of the p+ ring", "x 5 nm at"]),
    ("no_ring.gds", "ring", &["no p+ substrate ring"]),
    ("centroid_a_left.gds", "centroid", &["A lies 10 nm left of B", "A minus B -10 nm in x"]),
    ("centroid_b_left.gds", "centroid", &["B lies 10 nm left of A", "A minus B 10 nm in x"]),
    ("no_dummy.gds", "centroid", &["the row at y", "begins with a gate on", "not a dummy"]),
];

#[test]
fn every_case_fails_its_own_check() {
    for (name, failing, messages) in CASES {
        let report = check::run(&case(name)).unwrap();
        for outcome in &report.outcomes {
            if outcome.check == failing {
                assert!(!outcome.passed, "{name}: {outcome:?}");
                for message in messages {
                    assert!(outcome.detail.contains(message), "{name}: no '{message}' in {}", outcome.detail);
                }
            } else {
                assert!(outcome.passed, "{name}: {outcome:?}");
            }
        }
    }
}

#[test]
fn command_fails_every_case() {
    for (name, failing, messages) in CASES {
        let output = tilesizer_check(&case(name));
        let stdout = text(&output.stdout);
        assert!(!output.status.success(), "{name}: {stdout}");
        let line = stdout.lines().find(|l| l.starts_with(&format!("{failing}: FAIL "))).unwrap_or_else(|| panic!("{name}: {stdout}"));
        assert!(line.contains(name) && line.contains(messages[0]), "{line}");
        assert!(text(&output.stderr).contains("1 of 2 checks failed"), "{name}");
    }
}

#[test]
fn garbled_file_cannot_be_checked() {
    let path = case("garbled.gds");
    let err = format!("{:#}", check::run(&path).unwrap_err());
    assert!(err.contains("garbled.gds") && err.contains("truncated"), "{err}");
    let output = tilesizer_check(&path);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
    let stderr = text(&output.stderr);
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(stderr.contains("garbled.gds") && stderr.contains("truncated"), "{stderr}");
}

#[test]
fn missing_file_cannot_be_checked() {
    let path = scratch("does_not_exist.gds");
    let err = format!("{:#}", check::run(&path).unwrap_err());
    assert!(err.contains("does_not_exist.gds") && err.contains("cannot read"), "{err}");
    let output = tilesizer_check(&path);
    assert!(!output.status.success());
    assert!(text(&output.stderr).contains("does_not_exist.gds"));
}

#[test]
fn empty_libraries_cannot_be_checked() {
    let no_cell = scratch("no_cell.gds");
    gds::write(&no_cell, "empty", &[]).unwrap();
    let err = format!("{:#}", check::run(&no_cell).unwrap_err());
    assert!(err.contains("no_cell.gds") && err.contains("holds no cell"), "{err}");

    let no_shapes = scratch("no_shapes.gds");
    gds::write(&no_shapes, "empty", &[Cell::new(tia_input::CELL)]).unwrap();
    let err = format!("{:#}", check::run(&no_shapes).unwrap_err());
    assert!(err.contains("no_shapes.gds") && err.contains("tia_input holds no shapes"), "{err}");
    let output = tilesizer_check(&no_shapes);
    assert!(!output.status.success());
    assert!(text(&output.stderr).contains("holds no shapes"));

    let other_cell = scratch("other_cell.gds");
    let mut cell = tia_input::draw(&PairSize::default()).unwrap();
    cell.name = "tia_other".to_string();
    gds::write(&other_cell, "tia", &[cell]).unwrap();
    let err = format!("{:#}", check::run(&other_cell).unwrap_err());
    assert!(err.contains("no cell tia_input (the file holds tia_other)"), "{err}");
}
