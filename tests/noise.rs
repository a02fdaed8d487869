//! The noise bench's density at 1 MHz against the two half circuits worked out by hand.

mod common;

use std::f64::consts::PI;
use std::fs;
use std::path::PathBuf;

use anyhow::{anyhow, bail, ensure, Result};
use serde_json::Value;

use tilesizer::pdk;
use tilesizer::spice::{self, Ngspice};

const CPD: f64 = 5e-12;
const AT: f64 = 1e6;

/// Channel noise factor of M1 and M3, the long-channel value in saturation
const GAMMA: f64 = 2.0 / 3.0;

/// The hand value leaves out flicker, gate and bulk resistance noise of M1 and M3, R1, the
/// trim switch and every later stage, a few percent at tt. A factor of sqrt(2) in the
/// density, which a factor of 2 in the differential definition gives, lies far outside.
const TOLERANCE: f64 = 0.15;

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("noise").join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

/// Input noise densities at AT in A/rtHz
#[derive(Debug)]
struct Hand {
    total: f64,
    rf_alone: f64,
}

fn number(value: &Value, what: &str) -> Result<f64> {
    value.as_f64().filter(|v| v.is_finite()).ok_or_else(|| anyhow!("{what} is {value}, not a number"))
}

/// A quantity of a device's operating point at tt
fn op(design: &Value, device: &str, quantity: &str) -> Result<f64> {
    let devices = design["devices"].as_array().ok_or_else(|| anyhow!("the design has no list of devices"))?;
    let found = devices.iter().find(|d| d["name"] == device).ok_or_else(|| anyhow!("the design has no device {device}"))?;
    number(&found["corners"]["tt"][quantity], &format!("{quantity} of {device} at tt"))
}

/// One segment of a chain at tt: the sum of its pieces, each with its own heads
fn segment_ohms(design: &Value, chain: &str, segment: usize) -> Result<f64> {
    let resistors = design["resistors"].as_array().ok_or_else(|| anyhow!("the design has no list of resistors"))?;
    let pieces: Vec<&Value> = resistors.iter().filter(|r| r["chain"] == chain && r["segment"] == segment).collect();
    ensure!(!pieces.is_empty(), "the design has no piece of segment {segment} of {chain}");
    pieces.iter().map(|piece| number(&piece["ohms"]["tt"], &format!("resistance of {} at tt", piece["name"].as_str().unwrap_or("a piece")))).sum()
}

/// Rf of one half at a trim code, from the drawn segments that the code leaves in. A
/// segment whose switch is on counts as shorted.
fn drawn_rf(design: &Value, half: char, code: u32) -> Result<f64> {
    let segments = design["circuit"]["segments"].as_array().ok_or_else(|| anyhow!("the design has no segments of Rf"))?;
    let switches = segments.iter().filter(|s| !s["switch"].is_null()).count();
    ensure!(code < 1 << switches, "trim code {code} needs more than the {switches} switches of Rf");
    let mut total = 0.0;
    for (bit, segment) in segments.iter().enumerate() {
        if segment["switch"].is_null() || code >> bit & 1 == 0 {
            total += segment_ohms(design, &format!("rf{half}"), bit)?;
        }
    }
    Ok(total)
}

/// The input noise of the photocurrent at AT, from the half circuit of each input and at
/// a temperature in degrees Celsius.
///
/// The photocurrent leaves inp and enters inn, so the differential output is 2 Rf i_pd.
/// The half at inp holds Rfb, which brings it back from outn, and M1a with M3a, which load
/// xa. Its own noise current is 4kT/Rf + e_n^2 |1/Rf + jwC|^2 with C = 2 C_PD + C_gg1 and
/// e_n^2 = 4kT gamma/g_m1 (1 + g_m3/g_m1). The two halves are uncorrelated, and referred
/// through 2 Rf each keeps a quarter of its power, so equal halves give half of one.
fn hand_density(design: &Value, code: u32, temp: f64) -> Result<Hand> {
    let kt = pdk::thermal_energy(temp);
    let w = 2.0 * PI * AT;
    let mut total = 0.0;
    let mut rf_alone = 0.0;
    for (input, rf_half, side) in [("inp", 'b', 'a'), ("inn", 'a', 'b')] {
        let rf = drawn_rf(design, rf_half, code)?;
        let (gm1, gm3) = (op(design, &format!("M1{side}"), "gm")?, op(design, &format!("M3{side}"), "gm")?);
        let c = 2.0 * CPD + op(design, &format!("M1{side}"), "cgg")?;
        ensure!(rf > 0.0 && gm1 > 0.0 && gm3 > 0.0 && c > 0.0, "half at {input}: Rf {rf}, g_m1 {gm1}, g_m3 {gm3} and C {c} must be positive");
        let en2 = 4.0 * kt * GAMMA / gm1 * (1.0 + gm3 / gm1);
        let half = 4.0 * kt / rf + en2 * (1.0 / (rf * rf) + (w * c).powi(2));
        total += half / 4.0;
        rf_alone += 4.0 * kt / rf / 4.0;
    }
    Ok(Hand { total: total.sqrt(), rf_alone: rf_alone.sqrt() })
}

/// The trim code and the density at 1 MHz in A/rtHz that the noise bench printed
fn read_log(log: &str) -> Result<(u32, f64)> {
    let code = spice::printed(log, "trim_code")?.ok_or_else(|| anyhow!("the noise bench printed no trim_code"))?;
    ensure!(code >= 0.0 && code.fract() == 0.0, "trim_code {code} is not a code");
    let density = spice::printed(log, "in_1mhz_pa")?.ok_or_else(|| anyhow!("the noise bench printed no in_1mhz_pa"))?;
    ensure!(density > 0.0, "in_1mhz_pa {density} is not a density");
    Ok((code as u32, density * 1e-12))
}

fn within(simulated: f64, hand: f64) -> Result<()> {
    let ratio = simulated / hand;
    if (ratio - 1.0).abs() > TOLERANCE {
        bail!("{:.4} pA/rtHz simulated against {:.4} pA/rtHz by hand, a ratio of {ratio:.4}", simulated * 1e12, hand * 1e12);
    }
    Ok(())
}

#[test]
fn density_at_1mhz_matches_the_half_circuits_at_tt() {
    let dir = scratch("tt");
    let sized = dir.join("size");
    let text = common::size_default(&sized).unwrap_or_else(|e| panic!("{e}"));
    let design: Value = serde_json::from_str(&text).unwrap();

    let ngspice = Ngspice::new().unwrap();
    let tt = pdk::corner("tt").unwrap();
    let log = spice::run_bench(&ngspice, &dir.join("noise"), &sized.join("tia/benches/noise.sp"), &sized.join("tia.spice"), &tt)
        .unwrap_or_else(|e| panic!("{e:#}"));
    let (code, simulated) = read_log(&log).unwrap_or_else(|e| panic!("{e:#}"));
    let hand = hand_density(&design, code, tt.temp).unwrap_or_else(|e| panic!("{e:#}"));

    let rf = (drawn_rf(&design, 'a', code).unwrap(), drawn_rf(&design, 'b', code).unwrap());
    println!("noise: trim code {code}, drawn Rf {:.1} and {:.1} ohm", rf.0, rf.1);
    println!(
        "noise: at 1 MHz {:.4} pA/rtHz by hand ({:.4} from the two Rf alone), {:.4} pA/rtHz simulated",
        hand.total * 1e12,
        hand.rf_alone * 1e12,
        simulated * 1e12
    );
    within(simulated, hand.total).unwrap_or_else(|e| panic!("{e}"));
}

/// A design of two segments with a switch and one without, 1, 2 and 3 kohm on each half,
/// the last in two pieces of 1.5 kohm, with M1 and M3 of `gm` and 0.5 pF
fn small_design(gm: f64) -> Value {
    let op = serde_json::json!({ "corners": { "tt": { "gm": gm, "cgg": 0.5e-12 } } });
    let devices: Vec<Value> = ["M1a", "M1b", "M3a", "M3b"]
        .iter()
        .map(|name| {
            let mut device = op.clone();
            device["name"] = Value::from(*name);
            device
        })
        .collect();
    let resistors: Vec<Value> = [("Rf0", 0, 1e3), ("Rf1", 1, 2e3), ("Rf2", 2, 1.5e3), ("Rf2", 2, 1.5e3)]
        .iter()
        .flat_map(|(name, segment, r)| ['a', 'b'].map(|half| serde_json::json!({ "name": format!("{name}{half}"), "chain": format!("rf{half}"), "segment": segment, "ohms": { "tt": r } })))
        .collect();
    let switch = serde_json::json!({ "fingers": 1 });
    serde_json::json!({
        "devices": devices,
        "resistors": resistors,
        "circuit": { "segments": [{ "switch": switch }, { "switch": switch }, { "switch": null }] },
    })
}

#[test]
fn hand_density_of_a_small_design() {
    let kt = pdk::thermal_energy(27.0);

    // Rf alone, once the input pair is ideal, and the codes that short each segment
    for (code, rf) in [(0, 6e3), (1, 5e3), (2, 4e3), (3, 3e3)] {
        let hand = hand_density(&small_design(1e9), code, 27.0).unwrap();
        let expected = (2.0 * kt / rf).sqrt();
        assert!((hand.rf_alone / expected - 1.0).abs() < 1e-12, "code {code}: {hand:?} against {expected}");
        assert!((hand.total / expected - 1.0).abs() < 1e-6, "code {code}: {hand:?} against {expected}");
    }

    // With g_m of 1 mS, e_n^2 = 2 (4kT) (2/3)/1 mS and C = 10.5 pF
    let hand = hand_density(&small_design(1e-3), 0, 27.0).unwrap();
    let y2 = 1.0 / 36e6 + (2.0 * PI * 1e6 * 10.5e-12f64).powi(2);
    let expected = ((4.0 * kt / 6e3 + 4.0 * kt * 4.0 / 3.0 / 1e-3 * y2) / 2.0).sqrt();
    assert!((hand.total / expected - 1.0).abs() < 1e-12, "{hand:?} against {expected}");
}

#[test]
fn tolerance_catches_a_factor_of_two_in_power() {
    let hand = 1.3e-12;
    for (simulated, passes) in [
        (hand * (1.0 + TOLERANCE - 1e-3), true),
        (hand * (1.0 + TOLERANCE + 1e-3), false),
        (hand * (1.0 - TOLERANCE + 1e-3), true),
        (hand * (1.0 - TOLERANCE - 1e-3), false),
        (hand * 2f64.sqrt(), false),
        (hand / 2f64.sqrt(), false),
    ] {
        assert_eq!(within(simulated, hand).is_ok(), passes, "{simulated:e} against {hand:e}");
    }
}

#[test]
fn design_faults() {
    let mut no_m3 = small_design(1e-3);
    no_m3["devices"].as_array_mut().unwrap().retain(|d| d["name"] != "M3b");
    let mut no_segment = small_design(1e-3);
    no_segment["resistors"].as_array_mut().unwrap().retain(|r| r["name"] != "Rf1a");
    let mut garbled_piece = small_design(1e-3);
    garbled_piece["resistors"][5]["ohms"]["tt"] = Value::from("1.5k");
    let mut garbled = small_design(1e-3);
    garbled["devices"][0]["corners"]["tt"]["gm"] = Value::from("2.4m");
    let mut negative = small_design(1e-3);
    negative["devices"][2]["corners"]["tt"]["gm"] = Value::from(-1e-3);
    let mut no_segments = small_design(1e-3);
    no_segments["circuit"] = Value::Null;

    let cases = [
        (no_m3, 0, "no device M3b"),
        (no_segment, 0, "no piece of segment 1 of rfa"),
        (garbled_piece, 0, "resistance of Rf2b at tt is \"1.5k\", not a number"),
        (garbled, 0, "gm of M1a at tt is \"2.4m\", not a number"),
        (negative, 0, "must be positive"),
        (no_segments, 0, "no segments of Rf"),
        (small_design(1e-3), 4, "trim code 4 needs more than the 2 switches"),
    ];
    for (design, code, says) in cases {
        let err = format!("{:#}", hand_density(&design, code, 27.0).unwrap_err());
        assert!(err.contains(says), "'{says}' missing from '{err}'");
    }
}

#[test]
fn log_faults() {
    assert_eq!(read_log("trim_code = 4\nin_avg_pa = 3.1\nin_1mhz_pa = 1.39\n").unwrap(), (4, 1.39e-12));
    let cases = [
        ("in_1mhz_pa = 1.39\n", "printed no trim_code"),
        ("trim_code = 4\n", "printed no in_1mhz_pa"),
        ("trim_code = 4.5\nin_1mhz_pa = 1.39\n", "is not a code"),
        ("trim_code = 4\nin_1mhz_pa = 1.3x9\n", "does not hold one number"),
        ("trim_code = 4\nin_1mhz_pa = 0\n", "is not a density"),
        ("trim_code = 4\nin_1mhz_pa = 1.39\nin_1mhz_pa = 1.39\n", "printed a second time"),
    ];
    for (log, says) in cases {
        let err = format!("{:#}", read_log(log).unwrap_err());
        assert!(err.contains(says), "'{says}' missing from '{err}'");
    }
}
