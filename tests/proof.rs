//! The proof of `tilesizer size tia` on the benches: outputs that cannot be read stop the
//! sizing with one line and write nothing, a design just past the voltage band at 36 ns is
//! refused and one just inside it is written (both with tests/cases/proof/fake_ngspice.sh
//! in $NGSPICE, which copies the outputs that the test wrote), and on the real benches the
//! requests of the issue are proved or refused with the row and the corner named.

mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use serde_json::Value;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("proof").join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// `tilesizer size tia` with the arguments, into `out`, on two search threads
fn size(out: &Path, args: &[&str], fake: Option<(&Path, &str)>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_tilesizer"));
    command.args(["size", "tia", "--jobs", "2", "--lut"]).arg(root().join("build/lut")).arg("--out").arg(out).args(args);
    if let Some((tran, ac)) = fake {
        command.env("NGSPICE", root().join("tests/cases/proof/fake_ngspice.sh")).env("FAKE_TRAN", tran).env("FAKE_AC", ac);
    }
    command.output().unwrap()
}

/// A tran_outputs file: outputs at rest at 0.75 and 0.80 V, 40% off during the pulse, back
/// linearly within 20 ns to `level` (a share off rest) and there to the end at 500 ns
fn outputs(level: f64, pulse: bool) -> String {
    let mut text = String::from(" time            v(outp)         v(outn)        \n");
    for k in 0..=5000 {
        let t = k as f64 * 0.1e-9;
        let off = if t < 50e-9 || !pulse {
            0.0
        } else if t <= 100.5e-9 {
            0.4
        } else if t < 120.5e-9 {
            0.4 + (level - 0.4) * (t - 100.5e-9) / 20e-9
        } else {
            level
        };
        text += &format!(" {t:.8e}  {:.8e}  {:.8e}\n", 0.75 * (1.0 + off), 0.80 * (1.0 + off));
    }
    text
}

fn assert_refused_in_one_line(output: &Output, out: &Path, says: &str) {
    assert!(!output.status.success(), "the sizing passed: {}", text(&output.stdout));
    let stderr = text(&output.stderr);
    assert_eq!(stderr.trim_end().lines().count(), 1, "{stderr}");
    assert!(stderr.contains(says), "'{says}' missing from '{stderr}'");
    assert!(!out.exists() || fs::read_dir(out).unwrap().next().is_none(), "{} holds files", out.display());
}

#[test]
fn outputs_that_cannot_be_read_stop_the_sizing() {
    let dir = scratch("unreadable");
    let garbled = dir.join("garbled");
    let mut lines: Vec<String> = outputs(0.01, true).lines().map(str::to_string).collect();
    lines[3] = " 2.00000000e-10  x  8.00000000e-01".to_string();
    fs::write(&garbled, lines.join("\n") + "\n").unwrap();
    let flat = dir.join("flat");
    fs::write(&flat, outputs(0.01, false)).unwrap();
    let good = dir.join("good");
    fs::write(&good, outputs(0.01, true)).unwrap();
    let cases: [(&str, &Path, &str, &str); 4] = [
        ("missing", Path::new(""), "bw_mhz = 50", "tran_outputs"),
        ("garbled", &garbled, "bw_mhz = 50", "is not a number"),
        ("no_pulse", &flat, "bw_mhz = 50", "holds no pulse"),
        ("no_bandwidth", &good, "zt_kohm = 5", "printed no bw_mhz"),
    ];
    for (name, tran, ac, says) in cases {
        let out = dir.join(name).join("out");
        let output = size(&out, &[], Some((tran, ac)));
        assert_refused_in_one_line(&output, &out, says);
    }
}

#[test]
fn just_past_the_band_at_36_ns_is_refused_and_just_inside_is_written() {
    let dir = scratch("band");
    let past = dir.join("past");
    fs::write(&past, outputs(0.0805, true)).unwrap();
    let out = dir.join("past_out");
    let output = size(&out, &[], Some((&past, "bw_mhz = 50")));
    assert_refused_in_one_line(&output, &out, "no candidate passes the proof on the schematic benches; the closest of the 4 tried misses: an output 8.05% from quiescent at tt from 36 ns on, outside 8%");

    let inside = dir.join("inside");
    fs::write(&inside, outputs(0.0795, true)).unwrap();
    let out = dir.join("inside_out");
    let output = size(&out, &[], Some((&inside, "bw_mhz = 50")));
    assert!(output.status.success(), "{}", text(&output.stderr));
    let design: Value = serde_json::from_str(&fs::read_to_string(out.join("tia/design.json")).unwrap()).unwrap();
    let deviation = design["proof"]["corners"][0]["deviation"].as_f64().unwrap();
    assert!((deviation - 0.0795).abs() < 1e-6, "{deviation}");

    // a bench bandwidth just below 30 MHz is refused for it
    let out = dir.join("narrow_out");
    let output = size(&out, &[], Some((&inside, "bw_mhz = 29.9")));
    assert_refused_in_one_line(&output, &out, "bandwidth 29.90 MHz at tt, below 30 MHz");
}

fn proof_corners(design: &Value) -> Vec<(String, f64, f64)> {
    design["proof"]["corners"].as_array().unwrap().iter().map(|c| (c["corner"].as_str().unwrap().to_string(), c["recovery"].as_f64().unwrap(), c["bandwidth"].as_f64().unwrap())).collect()
}

/// The default request on the real benches: proved, and the estimate within a factor of 2
/// of the tran bench at tt and ss_hot (design review V2 and the one point)
#[test]
fn default_request_is_proved_and_its_estimate_is_within_a_factor_of_two() {
    let out = scratch("default").join("out");
    let output = size(&out, &[], None);
    assert!(output.status.success(), "{}", text(&output.stderr));
    let design: Value = serde_json::from_str(&fs::read_to_string(out.join("tia/design.json")).unwrap()).unwrap();
    let corners = proof_corners(&design);
    assert_eq!(corners.iter().map(|c| c.0.as_str()).collect::<Vec<_>>(), ["tt", "ss_hot", "ss_cold", "ff_cold", "sf_hot", "fs_cold"]);
    for (index, corner) in [(0, "tt"), (1, "ss_hot")] {
        let estimate = design["corners"][index]["recovery"]["total"].as_f64().unwrap() / 1e-9;
        let bench = corners[index].1;
        println!("{corner}: estimate {estimate:.1} ns, bench {bench:.1} ns");
        assert!(estimate / bench > 0.5 && estimate / bench < 2.0, "{corner}: estimate {estimate:.1} ns against {bench:.1} ns on the bench");
    }
    for (corner, recovery, bandwidth) in &corners {
        assert!(*recovery <= 36.0 && *bandwidth >= 30.0, "{corner}: {recovery} ns, {bandwidth} MHz");
    }
    let report = fs::read_to_string(out.join("tia/report.md")).unwrap();
    assert!(report.contains("## Recovery and bandwidth, estimate and bench"), "{report}");
}

/// Rf 12 kohm with 3 pF recovers last at sf_hot, where the estimate sees the most current
/// and the fastest gate pole (design review V2); it is proved there or refused naming it
#[test]
fn worst_recovery_at_sf_hot_is_proved_or_refused_there() {
    let out = scratch("rf12k").join("out");
    let output = size(&out, &["--rf", "12k", "--cpd", "3p"], None);
    if output.status.success() {
        let design: Value = serde_json::from_str(&fs::read_to_string(out.join("tia/design.json")).unwrap()).unwrap();
        let corners = proof_corners(&design);
        let worst = corners.iter().fold(&corners[0], |w, c| if c.1 > w.1 { c } else { w });
        println!("worst recovery {:.1} ns at {}", worst.1, worst.0);
        assert_eq!(worst.0, "sf_hot", "{corners:?}");
    } else {
        let stderr = text(&output.stderr);
        assert!(stderr.contains("at sf_hot"), "{stderr}");
    }
}

/// Rf 20 kohm with 10 pF: the bench bandwidth stays below 30 MHz at the slow corners
/// (design review V4), and the request is refused naming the bandwidth row
#[test]
fn rf20k_with_10pf_is_refused_for_bandwidth_or_sized_with_its_bench_figure() {
    let out = scratch("rf20k_10p").join("out");
    let output = size(&out, &["--rf", "20k", "--cpd", "10p"], None);
    if output.status.success() {
        let design: Value = serde_json::from_str(&fs::read_to_string(out.join("tia/design.json")).unwrap()).unwrap();
        assert!(proof_corners(&design).iter().all(|c| c.2 >= 30.0));
    } else {
        let stderr = text(&output.stderr);
        println!("{stderr}");
        assert!(stderr.contains("bandwidth") && stderr.contains("below 30 MHz"), "{stderr}");
        assert!(!out.exists(), "a refused request wrote {}", out.display());
    }
}

/// Requests that the search sizes and the benches refuse, each naming the recovery row:
/// Rf 20 kohm with 5 pF (design review V3) and X = 0.05 with K = 12
#[test]
fn slow_requests_are_refused_naming_the_recovery_row() {
    for (name, args) in [("rf20k", vec!["--rf", "20k"]), ("x005", vec!["--x", "0.05", "--k", "12"])] {
        let out = scratch(name).join("out");
        let output = size(&out, &args, None);
        assert!(!output.status.success(), "{name} was sized");
        let stderr = text(&output.stderr);
        println!("{name}: {stderr}");
        assert!(stderr.starts_with("tilesizer: no candidate passes the proof on the schematic benches; the closest of the 4 tried misses:"), "{stderr}");
        assert!(stderr.contains("from quiescent at") || stderr.contains("recovery"), "{stderr}");
        assert!(!out.exists(), "{name} wrote {}", out.display());
    }
}
