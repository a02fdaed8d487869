//! The tran bench's recovery time against one read off its saved outputs.

mod common;

use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, ensure, Result};

use tilesizer::pdk;
use tilesizer::spice::{self, Data, Ngspice};

/// 50% point of the pulse's falling edge
const FALL: f64 = 100.5e-9;
const QUIESCENT_AT: f64 = 49e-9;
const STOP: f64 = 500e-9;
const BAND: f64 = 0.1;
const TOLERANCE_NS: f64 = 1.0;
const OUTPUTS: &str = "tran_outputs";
const COLUMNS: [&str; 3] = ["time", "v(outp)", "v(outn)"];

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("recovery").join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

/// The value of `wave` at `at`, linear between samples
fn value_at(time: &[f64], wave: &[f64], at: f64) -> Result<f64> {
    let Some(k) = time.windows(2).position(|pair| pair[0] <= at && at <= pair[1]) else {
        bail!("no sample about {at:e} s");
    };
    let t = (at - time[k]) / (time[k + 1] - time[k]);
    Ok(wave[k] + t * (wave[k + 1] - wave[k]))
}

/// The last time after `from` at which `wave` lies outside the band about `quiescent`,
/// taken where it crosses back into the band, or None when it stays inside. A wave still
/// outside at its last sample is an error.
fn last_outside(time: &[f64], wave: &[f64], quiescent: f64, from: f64) -> Result<Option<f64>> {
    let outside = |v: f64| (v - quiescent).abs() - BAND * quiescent.abs();
    let Some(k) = (0..time.len()).rev().take_while(|&k| time[k] > from).find(|&k| outside(wave[k]) > 0.0) else {
        return Ok(None);
    };
    if k + 1 == time.len() {
        bail!("still outside its band at the end of the run, {:.4} V against {quiescent:.4} V at {:e} s", wave[k], time[k]);
    }
    let (before, after) = (outside(wave[k]), outside(wave[k + 1]));
    Ok(Some(time[k] + before / (before - after) * (time[k + 1] - time[k])))
}

/// Recovery in ns from the outputs of the tran bench, to the later of the two outputs
fn recovery(data: &Data) -> Result<f64> {
    let time: Vec<f64> = data.rows.iter().map(|row| row[0]).collect();
    for pair in time.windows(2) {
        ensure!(pair[1] > pair[0], "time {:e} s does not rise from {:e} s", pair[1], pair[0]);
    }
    let end = time[time.len() - 1];
    ensure!((end / STOP - 1.0).abs() < 1e-6, "the run ends at {end:e} s, not at {STOP:e} s");

    let mut latest: Option<f64> = None;
    for (column, name) in [(1, "v(outp)"), (2, "v(outn)")] {
        let wave: Vec<f64> = data.rows.iter().map(|row| row[column]).collect();
        let quiescent = value_at(&time, &wave, QUIESCENT_AT)?;
        let last = last_outside(&time, &wave, quiescent, FALL).map_err(|e| anyhow!("{name} {e}"))?;
        if let Some(time) = last {
            latest = Some(latest.map_or(time, |other| other.max(time)));
        }
    }
    let latest = latest.ok_or_else(|| anyhow!("neither output leaves its band after {FALL:e} s"))?;
    Ok((latest - FALL) / 1e-9)
}

fn read_recovery(path: &Path) -> Result<f64> {
    let data = spice::read_wrdata_any(path, &COLUMNS)?;
    recovery(&data).map_err(|e| anyhow!("{}: {e}", path.display()))
}

#[test]
fn recovery_matches_the_saved_outputs_at_tt() {
    let dir = scratch("tt");
    let sized = dir.join("size");
    common::size_default(&sized).unwrap_or_else(|e| panic!("{e}"));

    let run = dir.join("tran");
    let ngspice = Ngspice::new().unwrap();
    let tt = pdk::corner("tt").unwrap();
    let log = spice::run_bench(&ngspice, &run, &sized.join("tia/benches/tran.sp"), &sized.join("tia.spice"), &tt)
        .unwrap_or_else(|e| panic!("{e:#}"));
    let printed = spice::printed(&log, "recovery_ns").unwrap().expect("the tran bench prints recovery_ns");
    let computed = read_recovery(&run.join(OUTPUTS)).unwrap_or_else(|e| panic!("{e:#}"));

    println!("recovery: {computed:.3} ns from the saved outputs, {printed:.3} ns printed by the bench");
    assert!((computed - printed).abs() <= TOLERANCE_NS, "{computed:.3} ns from the outputs against {printed:.3} ns printed");
}

/// Outputs at rest at 1 V and 2 V, pushed out by the pulse and back linearly, outp reaching
/// its rest value at `settle_p` and outn at `settle_n`; 0.1 ns steps to STOP
fn outputs(settle_p: f64, settle_n: f64) -> Data {
    let wave = |t: f64, rest: f64, settle: f64| {
        if t < 50e-9 {
            rest
        } else if t <= FALL {
            1.5 * rest
        } else {
            rest * (1.0 + 0.5 * ((settle - t) / (settle - FALL)).max(0.0))
        }
    };
    let rows = (0..=5000)
        .map(|k| {
            let t = k as f64 * 0.1e-9;
            vec![t, wave(t, 1.0, settle_p), wave(t, 2.0, settle_n)]
        })
        .collect();
    Data { names: COLUMNS.iter().map(|n| n.to_string()).collect(), rows }
}

#[test]
fn crossing_is_read_between_samples() {
    let time = [100.0, 101.0, 102.0, 103.0, 104.0];

    // Never out, out at the end, and back in between 102 and 103
    assert_eq!(last_outside(&time, &[1.0, 1.05, 0.95, 1.0, 1.0], 1.0, 100.5).unwrap(), None);
    let err = last_outside(&time, &[1.0, 1.5, 1.0, 1.0, 0.8], 1.0, 100.5).unwrap_err().to_string();
    assert!(err.contains("still outside its band at the end"), "{err}");
    let back = last_outside(&time, &[1.5, 1.5, 1.2, 1.0, 1.0], 1.0, 100.5).unwrap().unwrap();
    assert!((back - 102.5).abs() < 1e-9, "{back}");
    let below = last_outside(&time, &[0.5, 0.5, 0.8, 1.0, 1.0], 1.0, 100.5).unwrap().unwrap();
    assert!((below - 102.5).abs() < 1e-9, "{below}");

    // Excursions before `from` do not count
    assert_eq!(last_outside(&time, &[1.5, 1.0, 1.0, 1.0, 1.0], 1.0, 100.5).unwrap(), None);
}

#[test]
fn recovery_takes_the_later_output_in_either_order() {
    // Each wave re-enters its band at 80% of the way from FALL to its rest time
    for (settle_p, settle_n, expected) in [(120.5e-9, 110.5e-9, 16.0), (110.5e-9, 120.5e-9, 16.0), (110.5e-9, 110.5e-9, 8.0)] {
        let computed = recovery(&outputs(settle_p, settle_n)).unwrap();
        assert!((computed - expected).abs() < 1e-6, "{computed} ns, expected {expected} ns");
    }

    let mut quiet = outputs(120.5e-9, 120.5e-9);
    for row in &mut quiet.rows {
        row[1] = 1.0;
        row[2] = 2.0;
    }
    assert!(recovery(&quiet).unwrap_err().to_string().contains("neither output leaves its band"));

    for stuck in [1, 2] {
        let mut data = outputs(120.5e-9, 120.5e-9);
        let last = data.rows.len() - 1;
        data.rows[last][stuck] *= 1.5;
        let err = recovery(&data).unwrap_err().to_string();
        assert!(err.contains(COLUMNS[stuck]) && err.contains("still outside"), "{err}");
    }
}

#[test]
fn outputs_faults() {
    let mut short = outputs(120.5e-9, 110.5e-9);
    short.rows.truncate(3000);
    assert!(recovery(&short).unwrap_err().to_string().contains("the run ends at"));
    let mut backwards = outputs(120.5e-9, 110.5e-9);
    backwards.rows.swap(100, 101);
    assert!(recovery(&backwards).unwrap_err().to_string().contains("does not rise"));

    // Files missing, garbled and cut short
    let dir = scratch("faults");
    fs::create_dir_all(&dir).unwrap();
    let header = " time            v(outp)         v(outn)        \n";
    let cases = [
        ("garbled", format!("{header} 0.0e+00 7.5e-01 7.5e-01\n 5.0e-13 7.5e-01 x\n"), "line 3: 'x' is not a number"),
        ("renamed", " time v(outp) v(x)\n 0.0e+00 7.5e-01 7.5e-01\n".to_string(), "line 1: header"),
        ("empty", String::new(), "empty, no header line"),
    ];
    for (name, text, says) in cases {
        let path = dir.join(name);
        fs::write(&path, text).unwrap();
        let err = format!("{:#}", read_recovery(&path).unwrap_err());
        assert!(err.contains(says) && err.contains(name), "'{says}' missing from '{err}'");
    }
    let err = format!("{:#}", read_recovery(&dir.join("absent")).unwrap_err());
    assert!(err.contains("cannot read") && err.contains("absent"), "{err}");
}
