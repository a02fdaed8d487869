//! The predicted gain of the internal stage against ngspice.

mod common;

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, Result};

use tilesizer::check::op;
use tilesizer::spice::{self, Ngspice, LOG};

const LOAD: &str = "0.5p";
const FREQUENCY: &str = "100k";
const TOLERANCE: f64 = 0.05;

#[derive(serde::Deserialize)]
struct Design {
    corners: Vec<Corner>,
}

#[derive(serde::Deserialize)]
struct Corner {
    corner: String,
    trim_code_schematic: u32,
    gain_schematic: f64,
    solution: Solution,
}

#[derive(serde::Deserialize)]
struct Solution {
    nodes: Nodes,
}

#[derive(serde::Deserialize)]
struct Nodes {
    out: f64,
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("gain").join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

/// tia_core at tt with its own iref, fbp and fbn each on a net of their own
fn deck(netlist: &Path, tt: &Corner) -> String {
    let mut text = op::supplies_at_tt("tilesizer test: differential gain of tia_core with open feedback", netlist, tt.trim_code_schematic).unwrap();

    // Inputs about the predicted output voltage
    writeln!(text, "vcm cm 0 {}", tt.solution.nodes.out).unwrap();
    writeln!(text, "vinp inp cm dc 0 ac 0.5").unwrap();
    writeln!(text, "vinn inn cm dc 0 ac -0.5").unwrap();

    writeln!(text, "xcore vdd 0 inp inn outp outn fbp_open fbn_open trim0 trim1 trim2 gp vcp gn3 vb11 tia_core").unwrap();
    writeln!(text, "xiref vdd 0 gp vcp gn3 vb11 iref").unwrap();
    writeln!(text, "cloadp outp 0 {LOAD}").unwrap();
    writeln!(text, "cloadn outn 0 {LOAD}").unwrap();

    writeln!(text, ".control\nset num_threads=1\noption numdgt=7\nop").unwrap();
    writeln!(text, "let outp_dc = v(outp)\nlet outn_dc = v(outn)\nprint outp_dc\nprint outn_dc").unwrap();
    writeln!(text, "ac lin 1 {FREQUENCY} {FREQUENCY}").unwrap();
    writeln!(text, "let difference = mag(v(outp) - v(outn))\nlet in_phase = real(v(outp) - v(outn))\nprint difference\nprint in_phase").unwrap();
    writeln!(text, ".endc\n.end").unwrap();
    text
}

/// The value of the one `print` line of `name` in an ngspice log, such as `difference = 1.2e+01`
fn value(log: &str, name: &str) -> Result<f64> {
    spice::printed(log, name)?.ok_or_else(|| anyhow!("ngspice log has no line '{name} = ...'"))
}

// The differential gain of tia_core alone in ngspice at 100 kHz is compared with the predicted A, with fbp and fbn left open so that Rf does not load the outputs, because A is the gain of the internal stage before the feedback closes around it.
#[test]
fn internal_gain_matches_ngspice_at_tt() {
    let ngspice = Ngspice::new().unwrap();

    // Size with the default request
    let sized = scratch("size");
    let text = common::size_default(&sized).unwrap_or_else(|e| panic!("{e}"));
    let design: Design = serde_json::from_str(&text).unwrap();
    let tt = &design.corners[0];
    assert_eq!(tt.corner, "tt");

    // Open stage in ngspice
    let netlist = sized.join("tia.spice").canonicalize().unwrap();
    let folder = scratch("ac");
    ngspice.run(&folder, &deck(&netlist, tt)).unwrap();
    let log = fs::read_to_string(folder.join(LOG)).unwrap();
    let measured = value(&log, "difference").unwrap();
    let in_phase = value(&log, "in_phase").unwrap();
    let outp = value(&log, "outp_dc").unwrap();
    let outn = value(&log, "outn_dc").unwrap();

    println!("gain: measured {measured:.4} at {FREQUENCY}Hz, predicted {:.4} without the wiring of the chains, ratio {:.4}", tt.gain_schematic, measured / tt.gain_schematic);
    println!("gain: output at rest {outp:.4} V and {outn:.4} V, predicted {:.4} V", tt.solution.nodes.out);
    assert!(in_phase > 0.0, "v(outp) - v(outn) is inverted ({in_phase:e})");
    assert!((measured / tt.gain_schematic - 1.0).abs() <= TOLERANCE, "measured gain {measured:.4} against {:.4} predicted", tt.gain_schematic);
}

#[test]
fn value_faults() {
    assert_eq!(value("No. of Data Rows : 1\ndifference = 1.2048981e+01\n", "difference").unwrap(), 12.048981);

    let cases = [
        ("No. of Data Rows : 1\nin_phase = 1.2e+01\n", "no line 'difference = ...'"),
        ("No. of Data Rows : 1\ndifference = 1.2x+01\n", "line 2: 'difference = 1.2x+01' does not hold one number"),
    ];
    for (log, says) in cases {
        let err = value(log, "difference").unwrap_err().to_string();
        assert!(err.contains(says), "'{says}' missing from '{err}'");
    }
}
