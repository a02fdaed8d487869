//! The drawn feedback network `tia_fb` of the default design and of the largest Rf, whose
//! fixed pieces are folded: every port on metal, every shape on the grid, and as many rppd
//! bodies as the design has pieces, with a dummy at each end.

mod common;

use std::collections::BTreeSet;
use std::fs;
use std::path::PathBuf;
use std::process::Command;

use tilesizer::geom::Rect;
use tilesizer::layout::{tia_fb, Cell};
use tilesizer::netlist::FB_PORTS;
use tilesizer::pdk::{self, GATPOLY, POLYRES, SALBLOCK};
use tilesizer::size::circuit::{Cell as Owner, Circuit};

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("fb_layout").join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

fn sized(name: &str, args: &[&str]) -> Circuit {
    let out = scratch(name);
    let tables = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/lut");
    let output = Command::new(env!("CARGO_BIN_EXE_tilesizer")).args(["size", "tia", "--lut"]).arg(&tables).arg("--out").arg(&out).args(args).output().unwrap();
    assert!(output.status.success(), "size failed: {}", String::from_utf8_lossy(&output.stderr));
    Circuit::read(&out.join("tia/design.json")).unwrap()
}

/// PolyRes shapes that touch, as the bounding boxes of bodies
fn bodies(cell: &Cell) -> Vec<Rect> {
    let mut groups: Vec<Vec<Rect>> = cell.on(POLYRES).map(|r| vec![*r]).collect();
    loop {
        let pair = (0..groups.len()).flat_map(|i| (i + 1..groups.len()).map(move |j| (i, j))).find(|&(i, j)| groups[i].iter().any(|a| groups[j].iter().any(|b| a.touches(b))));
        let Some((i, j)) = pair else { break };
        let moved = groups.remove(j);
        groups[i].extend(moved);
    }
    groups.iter().map(|g| g.iter().skip(1).fold(g[0], |a, b| a.union(b))).collect()
}

fn holds_every_piece(circuit: &Circuit) {
    let cell = tia_fb::draw(circuit).unwrap();
    let pieces = circuit.resistors().iter().filter(|r| r.cell == Owner::TiaFb).count();
    let found = bodies(&cell);
    assert_eq!(found.len(), pieces + 2, "{} bodies for {pieces} pieces and two dummies", found.len());

    let labels: BTreeSet<&str> = cell.labels.iter().map(|l| l.text.as_str()).collect();
    assert_eq!(labels, FB_PORTS.iter().copied().collect::<BTreeSet<_>>());
    for (layer, r) in &cell.shapes {
        assert!([r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % pdk::GRID == 0), "{layer} {r:?} is off the grid");
    }
    // every body lies under SalBlock and ends on GatPoly heads
    for body in &found {
        assert!(cell.on(SALBLOCK).any(|s| s.x0 < body.x0 && body.x1 < s.x1 && s.y0 <= body.y0), "{body:?}");
        assert!(cell.on(GATPOLY).any(|g| g.touches(body) && g.intersection(body).is_none()), "{body:?}");
    }
}

#[test]
fn default_network_holds_every_piece() {
    holds_every_piece(&sized("default", &[]));
}

#[test]
fn folded_network_holds_every_piece() {
    let circuit = common::first_candidate("rf20k");
    assert!(circuit.segments.iter().any(|s| s.bends == 1), "{:?}", circuit.segments);
    holds_every_piece(&circuit);
}

#[test]
fn piece_below_the_rules_is_refused_by_name() {
    let mut circuit = sized("short", &[]);
    circuit.segments[0].l = 0.375e-6;
    let err = tia_fb::draw(&circuit).unwrap_err().to_string();
    assert!(err.contains("R10a") && err.contains("Rppd.e"), "{err}");
}

// The layout command draws both cells and refuses a missing design file in one line
#[test]
fn layout_needs_the_design_file() {
    let dir = scratch("missing");
    let output = Command::new(env!("CARGO_BIN_EXE_tilesizer"))
        .args(["layout", "tia", "--gds"])
        .arg(dir.join("tia.gds"))
        .arg("--netlist")
        .arg(dir.join("tia_input.spice"))
        .arg("--design")
        .arg(dir.join("design.json"))
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(stderr.contains("design.json") && stderr.contains("tilesizer size tia"), "{stderr}");
    assert!(!dir.join("tia.gds").exists());
}

