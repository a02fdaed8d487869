//! The sizing's transimpedance at tt and its trim code against two ngspice operating points,
//! on the schematic and on the extracted tia, which carries the wiring in series with the
//! chains of R1 and Rf.

mod common;
mod extract;

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Duration;

use anyhow::{bail, Result};

use tilesizer::check::op;
use tilesizer::spice::{self, Ngspice};

/// The same 2% that the trim step leaves at worst; a wrong code is at least 5% away
const TOLERANCE: f64 = 0.02;
const STEP: f64 = 1e-6;
const DATA: &str = "zt.dat";
/// Magic takes seconds on tia; the limit leaves room for a loaded machine
const EXTRACT_LIMIT: Duration = Duration::from_secs(600);

#[derive(serde::Deserialize)]
struct Design {
    corners: Vec<Corner>,
}

#[derive(serde::Deserialize)]
struct Corner {
    corner: String,
    trim_code: u32,
    transimpedance: f64,
    trim_code_schematic: u32,
    transimpedance_schematic: f64,
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("transimpedance").join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

/// `tia` at tt with the photocurrent leaving inp and entering inn, at 0 and at STEP
fn deck(netlist: &Path, code: u32) -> String {
    let mut text = op::tia_at_tt("tilesizer test: transimpedance of tia from two operating points", netlist, code).unwrap();
    writeln!(text, "ipd inp inn dc 0").unwrap();
    writeln!(text, ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7").unwrap();
    writeln!(text, "dc ipd 0 {STEP} {STEP}\nwrdata {DATA} v(outp) v(outn)").unwrap();
    writeln!(text, ".endc\n.end").unwrap();
    text
}

/// The change of each output over the step, outp first
fn changes(rows: &[Vec<f64>]) -> Result<(f64, f64)> {
    let [rest, lit] = rows else { bail!("{} points, expected 2", rows.len()) };
    if !(rest.len() == 3 && lit.len() == 3) || rest.iter().chain(lit).any(|v| !v.is_finite()) {
        bail!("a point that is not three finite numbers");
    }
    Ok(((lit[1] - rest[1]) / STEP, (lit[2] - rest[2]) / STEP))
}

/// Both outputs' transimpedance at tt and the sizing's code, on `netlist`
fn measured(dir: &Path, netlist: &Path, code: u32) -> (f64, f64) {
    let run = dir.join("dc");
    Ngspice::new().unwrap().run(&run, &deck(netlist, code)).unwrap();
    let data = spice::read_wrdata(&run.join(DATA), &["i-sweep", "v(outp)", "v(outn)"], 2).unwrap();
    let (outp, outn) = changes(&data.rows).unwrap();
    // the photocurrent pulls outp down and outn up
    assert!(outp < 0.0 && outn > 0.0, "outp {outp} and outn {outn} moved the wrong way");
    (-outp, outn)
}

fn sized(dir: &Path) -> Corner {
    let text = common::size_default(&dir.join("size")).unwrap_or_else(|e| panic!("{e}"));
    let design: Design = serde_json::from_str(&text).unwrap();
    design.corners.into_iter().find(|c| c.corner == "tt").expect("a tt corner")
}

#[test]
fn transimpedance_matches_two_operating_points_at_tt() {
    let dir = scratch("tt");
    let tt = sized(&dir);
    let (outp, outn) = measured(&dir, &dir.join("size/tia.spice"), tt.trim_code_schematic);
    println!("transimpedance on the schematic: outp {outp:.1} ohm, outn {outn:.1} ohm, predicted {:.1} ohm at its code {}", tt.transimpedance_schematic, tt.trim_code_schematic);
    for z in [outp, outn] {
        assert!((z / tt.transimpedance_schematic - 1.0).abs() <= TOLERANCE, "{z:.1} ohm against {:.1} ohm", tt.transimpedance_schematic);
    }
}

/// The extraction of the GDS that make layout drew from build/tia/design.json, against that
/// design's prediction with the wiring
#[test]
fn extracted_transimpedance_carries_the_wiring_allowance() {
    let dir = scratch("extracted");
    let text = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("build/tia/design.json")).expect("make size writes build/tia/design.json");
    let design: Design = serde_json::from_str(&text).unwrap();
    let tt = design.corners.into_iter().find(|c| c.corner == "tt").expect("a tt corner");
    extract::extract("signoff", "signoff/tia.toml", "tia", &dir.join("extract"), EXTRACT_LIMIT).unwrap();
    let (outp, outn) = measured(&dir, &dir.join("extract/tia.spice"), tt.trim_code);
    println!(
        "transimpedance extracted: outp {outp:.1} ohm, outn {outn:.1} ohm, predicted {:.1} ohm with the wiring at code {}",
        tt.transimpedance, tt.trim_code
    );
    for z in [outp, outn] {
        assert!((z / tt.transimpedance - 1.0).abs() <= TOLERANCE, "{z:.1} ohm against {:.1} ohm", tt.transimpedance);
    }
}

#[test]
fn changes_need_two_whole_points() {
    assert!(changes(&[vec![0.0, 0.75, 0.75], vec![1e-6, 0.745, 0.755]]).is_ok());
    assert!(changes(&[vec![0.0, 0.75, 0.75]]).is_err());
    assert!(changes(&[vec![0.0, 0.75], vec![1e-6, 0.745]]).is_err());
    assert!(changes(&[vec![0.0, 0.75, f64::NAN], vec![1e-6, 0.745, 0.755]]).is_err());
}
