//! The loop bench's phase margin against the one that the closed-loop ac response implies.

mod common;

use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, ensure, Result};

use tilesizer::pdk;
use tilesizer::spice::{self, Data, Ngspice};

const TOLERANCE_DEG: f64 = 5.0;
const RESPONSE: &str = "ac_response";
const COLUMNS: [&str; 3] = ["frequency", "zt_mag", "zt_phase_deg"];

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("peaking").join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

/// The natural frequency in Hz and the Q of a closed-loop response taken as second order.
/// The natural frequency is where the phase has turned by 90 deg from its value at the
/// lowest frequency, and Q is the magnitude there over the magnitude at the lowest frequency.
fn second_order(data: &Data) -> Result<(f64, f64)> {
    ensure!(data.rows.len() >= 2, "{} points, too few for a response", data.rows.len());
    for pair in data.rows.windows(2) {
        ensure!(pair[1][0] > pair[0][0], "frequency {:e} Hz does not rise from {:e} Hz", pair[1][0], pair[0][0]);
    }
    if let Some(row) = data.rows.iter().find(|row| row[0] <= 0.0 || row[1] <= 0.0) {
        bail!("frequency {:e} Hz with magnitude {:e}, both must be positive", row[0], row[1]);
    }

    // The photocurrent's sign puts the flat part at 180 deg
    let first = &data.rows[0];
    ensure!((first[2] - 180.0).abs() < 5.0, "phase {:.2} deg at {:e} Hz, expected about 180 deg", first[2], first[0]);

    for pair in data.rows.windows(2) {
        let (below, above) = (&pair[0], &pair[1]);
        let (turned_below, turned_above) = (first[2] - below[2], first[2] - above[2]);
        if turned_above < 90.0 {
            continue;
        }
        let t = (90.0 - turned_below) / (turned_above - turned_below);
        let natural = (below[0].ln() + t * (above[0].ln() - below[0].ln())).exp();
        let magnitude = (below[1].ln() + t * (above[1].ln() - below[1].ln())).exp();
        return Ok((natural, magnitude / first[1]));
    }
    bail!("the phase never turns by 90 deg up to {:e} Hz", data.rows[data.rows.len() - 1][0])
}

/// The natural frequency and Q of a saved ac response
fn response(path: &Path) -> Result<(f64, f64)> {
    let data = spice::read_wrdata_any(path, &COLUMNS)?;
    second_order(&data).map_err(|e| anyhow!("{}: {e}", path.display()))
}

/// The phase margin in degrees of a two-pole loop of DC gain `loop_gain` whose closed loop
/// has the given Q. The loop T0/((1 + s/p1)(1 + s/p2)) closes with p1 + p2 = 2 zeta wn and
/// p1 p2 = wn^2/(1 + T0), so |T| = 1 puts u = (wc/wn)^2 at the root of
/// u^2 + (4 zeta^2 - 2P) u - P (T0 - 1) = 0 with P = 1/(1 + T0), and the margin is
/// atan2(2 zeta sqrt(u), u - P). The usual atan(2 zeta/sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))
/// is its limit for infinite T0 and reads 5 deg low at T0 = 12.
fn phase_margin(q: f64, loop_gain: f64) -> Result<f64> {
    ensure!(q.is_finite() && q > 0.0, "Q of {q} is not a positive number");
    ensure!(loop_gain.is_finite() && loop_gain > 1.0, "a DC loop gain of {loop_gain} never crosses unity");
    let zeta = 1.0 / (2.0 * q);
    let p = 1.0 / (1.0 + loop_gain);
    let b = 4.0 * zeta * zeta - 2.0 * p;
    let u = (-b + (b * b + 4.0 * p * (loop_gain - 1.0)).sqrt()) / 2.0;
    Ok((2.0 * zeta * u.sqrt()).atan2(u - p).to_degrees())
}

// The DC loop gain in the relation is the sizing's A at tt, so that nothing of the second
// margin comes from the loop bench.
#[test]
fn closed_loop_margin_matches_the_loop_bench_at_tt() {
    let ngspice = Ngspice::new().unwrap();
    let tt = pdk::corner("tt").unwrap();

    // Size with the default request
    let dir = scratch("tt");
    let sized = dir.join("size");
    let text = common::size_default(&sized).unwrap_or_else(|e| panic!("{e}"));
    let design: serde_json::Value = serde_json::from_str(&text).unwrap();
    let corners = design["corners"].as_array().expect("a list of corners");
    let gain = corners.iter().find(|c| c["corner"] == "tt").and_then(|c| c["gain_schematic"].as_f64()).expect("the gain A of the schematic at tt");
    let netlist = sized.join("tia.spice");
    let benches = sized.join("tia/benches");

    // Margin of the broken loop
    let log = spice::run_bench(&ngspice, &dir.join("loop"), &benches.join("loop.sp"), &netlist, &tt).unwrap_or_else(|e| panic!("{e:#}"));
    let measured = spice::printed(&log, "pm_deg_load1").unwrap().expect("the loop bench prints pm_deg_load1");

    // Margin from the closed loop
    let run = dir.join("ac");
    spice::run_bench(&ngspice, &run, &benches.join("ac.sp"), &netlist, &tt).unwrap_or_else(|e| panic!("{e:#}"));
    let (natural, q) = response(&run.join(RESPONSE)).unwrap_or_else(|e| panic!("{e:#}"));
    let margin = phase_margin(q, gain).unwrap();
    let textbook = phase_margin(q, 1e12).unwrap();

    println!("peaking: wn {:.2} MHz, Q {q:.4}, zeta {:.4}, A {gain:.2}", natural / 1e6, 1.0 / (2.0 * q));
    println!("peaking: margin {margin:.2} deg from the closed loop ({textbook:.2} deg for infinite A), {measured:.2} deg from the loop bench");
    assert!(
        (margin - measured).abs() <= TOLERANCE_DEG,
        "closed loop gives {margin:.2} deg, the loop bench {measured:.2} deg"
    );
}

/// A two-pole loop of DC gain `loop_gain` and poles `p1` and `p2` (rad/s) closed as the ac
/// bench sees it, 180 deg at DC
fn two_pole_response(loop_gain: f64, p1: f64, p2: f64, gain: f64) -> Data {
    let rows = (0..=200)
        .map(|k| {
            let f = 1e4 * 10f64.powf(k as f64 / 40.0);
            let w = 2.0 * PI * f;
            let (re, im) = (p1 * p2 * (1.0 + loop_gain) - w * w, w * (p1 + p2));
            let magnitude = gain * loop_gain * p1 * p2 / re.hypot(im);
            vec![f, magnitude, 180.0 - im.atan2(re).to_degrees()]
        })
        .collect();
    Data { names: COLUMNS.iter().map(|n| n.to_string()).collect(), rows }
}

/// The phase margin of the two-pole loop itself, by bisection on |T| = 1
fn direct_margin(loop_gain: f64, p1: f64, p2: f64) -> f64 {
    let gain_at = |w: f64| loop_gain / ((1.0 + (w / p1).powi(2)) * (1.0 + (w / p2).powi(2))).sqrt();
    let (mut low, mut high) = (0.0, 1e3 * p2);
    for _ in 0..200 {
        let mid = 0.5 * (low + high);
        if gain_at(mid) > 1.0 {
            low = mid;
        } else {
            high = mid;
        }
    }
    180.0 - (low / p1).atan().to_degrees() - (low / p2).atan().to_degrees()
}

#[test]
fn margin_relation_holds_for_two_pole_loops() {
    for zeta in [0.3f64, 0.5, 0.633, 0.9] {
        let textbook = (2.0 * zeta / ((1.0 + 4.0 * zeta.powi(4)).sqrt() - 2.0 * zeta * zeta).sqrt()).atan().to_degrees();
        assert!((phase_margin(1.0 / (2.0 * zeta), 1e12).unwrap() - textbook).abs() < 1e-6);
    }
    assert!((phase_margin(1.0, 1e12).unwrap() - 51.83).abs() < 0.01);

    for (loop_gain, p1, p2) in [(12.0, 2.0 * PI * 2.5e6, 2.0 * PI * 150e6), (3.0, 1e6, 2e7), (50.0, 1e5, 1e8)] {
        let wn2 = p1 * p2 * (1.0 + loop_gain);
        let q = wn2.sqrt() / (p1 + p2);
        let expected = direct_margin(loop_gain, p1, p2);
        let margin = phase_margin(q, loop_gain).unwrap();
        assert!((margin - expected).abs() < 1e-6, "T0 {loop_gain}: {margin} deg against {expected} deg");
    }

    assert!(phase_margin(0.8, 1.0).is_err());
    assert!(phase_margin(0.8, f64::NAN).is_err());
    assert!(phase_margin(0.0, 12.0).is_err());
}

#[test]
fn second_order_reads_a_synthetic_response() {
    let (loop_gain, p1, p2) = (12.0, 2.0 * PI * 2.5e6, 2.0 * PI * 150e6);
    let (natural, q) = second_order(&two_pole_response(loop_gain, p1, p2, 1e4)).unwrap();
    let wn = (p1 * p2 * (1.0 + loop_gain)).sqrt();
    assert!((natural * 2.0 * PI / wn - 1.0).abs() < 1e-3, "wn {natural} Hz");
    assert!((q / (wn / (p1 + p2)) - 1.0).abs() < 1e-3, "Q {q}");
}

#[test]
fn response_faults() {
    let good = two_pole_response(12.0, 2.0 * PI * 2.5e6, 2.0 * PI * 150e6, 1e4);

    let mut short = two_pole_response(12.0, 2.0 * PI * 2.5e6, 2.0 * PI * 150e6, 1e4);
    short.rows.truncate(60);
    let mut backwards = two_pole_response(12.0, 2.0 * PI * 2.5e6, 2.0 * PI * 150e6, 1e4);
    backwards.rows.swap(10, 11);
    let mut unsigned = two_pole_response(12.0, 2.0 * PI * 2.5e6, 2.0 * PI * 150e6, 1e4);
    unsigned.rows.iter_mut().for_each(|row| row[2] -= 180.0);
    let mut dead = two_pole_response(12.0, 2.0 * PI * 2.5e6, 2.0 * PI * 150e6, 1e4);
    dead.rows[0][1] = 0.0;

    assert!(second_order(&good).is_ok());
    for (data, says) in [
        (short, "never turns by 90 deg"),
        (backwards, "does not rise"),
        (unsigned, "expected about 180 deg"),
        (dead, "must be positive"),
    ] {
        let err = second_order(&data).unwrap_err().to_string();
        assert!(err.contains(says), "'{says}' missing from '{err}'");
    }

    // Files missing, garbled and cut short
    let dir = scratch("faults");
    fs::create_dir_all(&dir).unwrap();
    let header = " frequency       zt_mag          zt_phase_deg   \n";
    let cases = [
        ("garbled", format!("{header} 1.0e+04 9.9e+03\n"), "line 2: 2 values, expected 3"),
        ("renamed", " frequency zt_mag phase\n 1.0e+04 9.9e+03 1.8e+02\n".to_string(), "line 1: header"),
        ("empty", header.to_string(), "no rows of data"),
    ];
    for (name, text, says) in cases {
        let path = dir.join(name);
        fs::write(&path, text).unwrap();
        let err = format!("{:#}", response(&path).unwrap_err());
        assert!(err.contains(says) && err.contains(name), "'{says}' missing from '{err}'");
    }
    let err = format!("{:#}", response(&dir.join("absent")).unwrap_err());
    assert!(err.contains("cannot read") && err.contains("absent"), "{err}");
}
