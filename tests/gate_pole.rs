//! The sizing's pole at the gates of M8 and M10 against an ngspice `.ac` of that node alone.

mod common;

use std::fmt::Write as _;
use std::fs;
use std::path::PathBuf;

use anyhow::{bail, Result};

use tilesizer::pdk;
use tilesizer::spice::{self, Ngspice};

/// The capacitances are estimates, so a quarter either way; a factor of 2 must fail
const TOLERANCE: f64 = 0.25;
const DATA: &str = "gate.dat";

#[derive(serde::Deserialize)]
struct Design {
    devices: Vec<Device>,
    corners: Vec<Corner>,
}

#[derive(serde::Deserialize)]
struct Device {
    name: String,
    model: String,
    fingers: u32,
    w: f64,
    l: f64,
}

#[derive(serde::Deserialize)]
struct Corner {
    corner: String,
    /// the bench has no wiring, so the prediction without the allowance
    gate_pole_schematic: f64,
    solution: Solution,
}

#[derive(serde::Deserialize)]
struct Solution {
    nodes: std::collections::BTreeMap<String, f64>,
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("gate_pole").join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

fn instance(design: &Design, name: &str, nets: &str) -> String {
    let device = design.devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("design.json has no {name}"));
    format!("X{} {nets} {} w={:.4}u l={:.4}u ng={} m=1", device.name, device.model, device.w * 1e6, device.l * 1e6, device.fingers)
}

/// M8a, which M9a and M11a feed, and M10b on its gate, whose drain an ideal source holds
/// at its rest voltage, so that the current loop through the other half stays open. An AC
/// current into the gate line then sees g_m8 in parallel with everything on that line.
fn deck(design: &Design, tt: &Corner) -> String {
    let corner = pdk::CORNERS[0];
    let node = |name: &str| tt.solution.nodes.get(name).copied().unwrap_or_else(|| panic!("design.json has no node {name} at tt"));
    let mut text = String::new();
    writeln!(text, "* tilesizer test: the gate line of M8a and M10b at {}", corner.name).unwrap();
    text.push_str(&corner.deck_lines());
    writeln!(text, "vdd vdd 0 {}", corner.vdd).unwrap();
    writeln!(text, "vx x 0 {}", node("x")).unwrap();
    writeln!(text, "vb vb11 0 {}", node("vb11")).unwrap();
    writeln!(text, "vm m10 0 {}", node("m10")).unwrap();
    writeln!(text, "{}", instance(design, "M9a", "d9 x 0 0")).unwrap();
    writeln!(text, "{}", instance(design, "M11a", "g8 vb11 d9 0")).unwrap();
    writeln!(text, "{}", instance(design, "M8a", "g8 g8 vdd vdd")).unwrap();
    writeln!(text, "{}", instance(design, "M10b", "m10 g8 vdd vdd")).unwrap();
    writeln!(text, "iin 0 g8 dc 0 ac 1").unwrap();
    writeln!(text, ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7").unwrap();
    writeln!(text, "ac dec 100 1meg 10g\nlet magnitude = mag(v(g8))\nwrdata {DATA} magnitude").unwrap();
    writeln!(text, ".endc\n.end").unwrap();
    text
}

/// The first frequency at which a falling magnitude reaches its first value over root 2,
/// interpolated in the logarithm of both
fn corner_frequency(rows: &[Vec<f64>]) -> Result<f64> {
    let Some(first) = rows.first() else { bail!("no points") };
    let level = first[1] / 2f64.sqrt();
    for pair in rows.windows(2) {
        let (a, b) = (&pair[0], &pair[1]);
        if !(a[1] > 0.0 && b[1] > 0.0 && a[0] > 0.0 && b[0] > 0.0) {
            bail!("a point that is not positive near {} Hz", a[0]);
        }
        if a[1] >= level && b[1] < level {
            let t = (level.ln() - a[1].ln()) / (b[1].ln() - a[1].ln());
            return Ok((a[0].ln() + t * (b[0].ln() - a[0].ln())).exp());
        }
    }
    bail!("the magnitude never falls 3 dB below {:.4e}", first[1])
}

#[test]
fn gate_pole_matches_ngspice_at_tt() {
    let dir = scratch("tt");
    let out = dir.join("size");
    let text = common::size_default(&out).unwrap_or_else(|e| panic!("{e}"));
    let design: Design = serde_json::from_str(&text).unwrap();
    let tt = design.corners.iter().find(|c| c.corner == "tt").expect("a tt corner");

    let run = dir.join("ac");
    Ngspice::new().unwrap().run(&run, &deck(&design, tt)).unwrap();
    let data = spice::read_wrdata(&run.join(DATA), &["frequency", "magnitude"], 401).unwrap();
    let measured = corner_frequency(&data.rows).unwrap();
    let predicted = tt.gate_pole_schematic;
    println!("gate pole: measured {:.1} MHz, predicted {:.1} MHz, ratio {:.3}", measured / 1e6, predicted / 1e6, measured / predicted);
    assert!((measured / predicted - 1.0).abs() <= TOLERANCE, "measured {measured:.4e} Hz against {predicted:.4e} Hz");
}

#[test]
fn corner_frequency_needs_a_fall() {
    let falling = vec![vec![1e6, 1.0], vec![1e7, 0.9], vec![1e8, 0.5], vec![1e9, 0.1]];
    let f = corner_frequency(&falling).unwrap();
    assert!(f > 1e7 && f < 1e8, "{f}");
    assert!(corner_frequency(&[vec![1e6, 1.0], vec![1e7, 0.99]]).is_err());
    assert!(corner_frequency(&[]).is_err());
    assert!(corner_frequency(&[vec![1e6, 1.0], vec![1e7, f64::NAN]]).is_err());
}
