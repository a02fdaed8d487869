//! The rppd resistance of tilesizer against the kit's model in ngspice.

use std::fs;
use std::path::PathBuf;

use anyhow::{anyhow, Result};

use tilesizer::pdk::{self, Corner};
use tilesizer::spice::{self, Ngspice, LOG};

const W: f64 = 1e-6;
const L: f64 = 20e-6;
const CURRENT: f64 = 10e-6;

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("rppd").join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

/// One rppd from node a to bn = 0, fed by the test current
fn deck(corner: &Corner) -> String {
    format!(
        "* rppd w={W:e} l={L:e} at {name}, fed {CURRENT:e} A\n\
         .lib {lib} {section}\n.temp {temp}\n\
         i1 0 a dc {CURRENT:e}\nx1 a 0 0 {rppd} w={W:e} l={L:e}\n\
         .control\nop\nprint v(a)\n.endc\n.end\n",
        name = corner.name,
        lib = pdk::RES_CORNER_LIB,
        section = corner.res_section(),
        temp = corner.temp,
        rppd = pdk::RPPD,
    )
}

/// The value of the `print v(a)` line of an ngspice log
fn voltage(log: &str) -> Result<f64> {
    spice::printed(log, "v(a)")?.ok_or_else(|| anyhow!("no line 'v(a) = ...' in the log"))
}

#[test]
fn resistance_matches_ngspice_at_three_corners() {
    let ngspice = Ngspice::new().unwrap();
    // typ at 27 C, bcs at 85 C and wcs at -40 C
    for name in ["tt", "sf_hot", "ss_cold"] {
        let corner = pdk::corner(name).unwrap();
        let folder = scratch(name);
        ngspice.run(&folder, &deck(&corner)).unwrap();
        let log = fs::read_to_string(folder.join(LOG)).unwrap();
        let simulated = voltage(&log).unwrap() / CURRENT;
        let ours = pdk::rppd_resistance(W, L, corner.res, corner.temp).unwrap();
        assert!((ours / simulated - 1.0).abs() < 0.005, "{name} ({} at {} C): {ours} ohm, ngspice {simulated} ohm", corner.res, corner.temp);
    }
}

#[test]
fn missing_or_garbled_voltage_is_an_error() {
    assert_eq!(voltage("Note: no. of data rows\nv(a) = 5.208340e-02\n").unwrap(), 5.208340e-02);
    let cases = [
        ("Circuit: * rppd\nNote: Simulation executed from .control section\n", "no line"),
        ("v(a) = \n", "does not hold one number"),
        ("v(a) = 5.2083x-02\n", "'v(a) = 5.2083x-02' does not hold one number"),
        ("v(a) = nan\n", "not a finite value"),
        ("v(a) = 1\nv(a) = 2\n", "printed a second time"),
    ];
    for (log, says) in cases {
        let err = voltage(log).unwrap_err().to_string();
        assert!(err.contains(says), "'{says}' missing from '{err}'");
    }
}
