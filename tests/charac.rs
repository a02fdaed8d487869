//! `tilesizer charac` and `tilesizer check lut` as a user runs them, with ngspice and the
//! kit, on reduced grids so that each sweep takes a few ngspice runs.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use tilesizer::lut::table::Table;
use tilesizer::lut::{Quantity, MANIFEST};
use tilesizer::pdk;
use tilesizer::spice::Ngspice;

const DEVICES: &str = "sg13_hv_nmos,sg13_hv_pmos";

/// The command that wrote tests/cases/lut, from the top of the repository
const FIXTURE: [&str; 17] = [
    "charac", "--pdk", "ihp-sg13g2", "--dev", DEVICES, "--corners", "tt", "--l", "1u,2u", "--vsb", "0,0.6", "--vgs-step", "0.1", "--vds-step", "0.5",
    "--out", "tests/cases/lut",
];

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("charac").join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn fixture() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lut")
}

fn tilesizer(args: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_tilesizer"));
    command.args(args);
    command
}

/// A small sweep into `out`: one length, one V_SB and coarse steps, on one job
fn charac(out: &Path, dev: &str, corners: &str) -> Command {
    let mut command = tilesizer(&["charac", "--pdk", "ihp-sg13g2", "--dev", dev, "--corners", corners, "--jobs", "1"]);
    command.args(["--l", "1u", "--vsb", "0", "--vgs-step", "0.1", "--vds-step", "0.5", "--out"]).arg(out);
    command
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

/// A refused run exits non-zero with one line on stderr that says `says`
fn assert_refused(output: &Output, says: &str) {
    let text = stderr(output);
    assert!(!output.status.success(), "accepted: {text}");
    assert_eq!(text.lines().count(), 1, "not one line: {text}");
    assert!(text.contains(says), "'{says}' missing from: {text}");
}

fn files(dir: &Path) -> Vec<String> {
    let mut names: Vec<String> = match fs::read_dir(dir) {
        Ok(entries) => entries.map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect(),
        Err(_) => Vec::new(),
    };
    names.sort();
    names
}

fn fake_ngspice() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ngspice/garbled_wrdata.sh")
}

#[test]
fn bad_requests_fail_with_one_line_and_write_nothing() {
    let cases: [(&str, &[&str], &str); 11] = [
        ("nokit", &["--pdk", "nokit", "--dev", DEVICES], "unknown kit 'nokit'"),
        ("nodevice", &["--pdk", "ihp-sg13g2", "--dev", "sg13_hv_nmos,nomos"], "unknown device 'nomos'"),
        ("empty", &["--pdk", "ihp-sg13g2", "--dev", ""], "--dev names nothing"),
        ("empty_item", &["--pdk", "ihp-sg13g2", "--dev", "sg13_hv_nmos,"], "holds an empty item"),
        ("corner", &["--pdk", "ihp-sg13g2", "--dev", DEVICES, "--corners", "tt,nocorner"], "nocorner"),
        ("jobs", &["--pdk", "ihp-sg13g2", "--dev", DEVICES, "--jobs", "0"], "--jobs must be 1 or more"),
        ("short", &["--pdk", "ihp-sg13g2", "--dev", DEVICES, "--l", "0.42u"], "--l 0.42u lies outside 0.45 to 10u, the range of sg13_hv_nmos"),
        ("falling", &["--pdk", "ihp-sg13g2", "--dev", DEVICES, "--vsb", "0.6,0.3"], "must rise from left to right"),
        ("vsb", &["--pdk", "ihp-sg13g2", "--dev", DEVICES, "--vsb", "0,3.7"], "--vsb 3.7 lies outside 0 to 3.6 V"),
        ("fine_step", &["--pdk", "ihp-sg13g2", "--dev", DEVICES, "--vgs-step", "9m"], "--vgs-step 9m is below the least step of 10 mV"),
        ("zero_step", &["--pdk", "ihp-sg13g2", "--dev", DEVICES, "--vds-step", "0"], "--vds-step 0 is below the least step of 10 mV"),
    ];
    for (name, args, says) in cases {
        let dir = scratch(&format!("refused_{name}"));
        let out = dir.join("lut");
        let output = tilesizer(&[&["charac"], args].concat()).arg("--out").arg(&out).output().unwrap();
        assert_refused(&output, says);
        assert!(!out.exists(), "{name}: {} was written", out.display());
    }
}

#[test]
fn missing_pdk_root_fails() {
    let out = scratch("no_pdk_root").join("lut");
    let output = charac(&out, DEVICES, "tt").env_remove("PDK_ROOT").output().unwrap();
    assert_refused(&output, "PDK_ROOT is not set");
    assert!(!out.exists());
    let output = charac(&out, DEVICES, "tt").env("PDK_ROOT", scratch("empty_root")).output().unwrap();
    assert_refused(&output, "holds no ihp-sg13g2 kit");
    assert!(!out.exists());
}

#[test]
fn missing_ngspice_fails() {
    let out = scratch("no_ngspice").join("lut");
    let output = charac(&out, "sg13_hv_nmos", "tt").env("NGSPICE", "/nonexistent/ngspice").output().unwrap();
    assert_refused(&output, "cannot start ngspice (/nonexistent/ngspice)");
    assert!(!out.exists());
}

#[test]
fn garbled_wrdata_names_deck_file_and_line_and_leaves_no_table() {
    let out = scratch("garbled").join("lut");
    let output = charac(&out, "sg13_hv_nmos", "tt").env("NGSPICE", fake_ngspice()).output().unwrap();
    assert_refused(&output, "sweep.dat: line 2: '4.3e-14x' is not a number");
    let text = stderr(&output);
    assert!(text.contains("output of ") && text.contains("deck.sp"), "{text}");
    // The failed run's folder is kept to be read, and nothing looks like a table
    assert_eq!(files(&out), ["runs"]);
    assert_eq!(files(&out.join("runs")), ["sg13_hv_nmos.tt.l1u.vsb0"]);
}

#[test]
fn failed_rerun_removes_the_manifest_of_the_earlier_run() {
    let out = scratch("rerun").join("lut");
    let output = charac(&out, "sg13_hv_nmos", "tt").output().unwrap();
    assert!(output.status.success(), "{}", stderr(&output));
    assert_eq!(files(&out), [MANIFEST, "sg13_hv_nmos.tt.csv"]);
    let output = charac(&out, "sg13_hv_nmos", "tt").env("NGSPICE", fake_ngspice()).output().unwrap();
    assert_refused(&output, "is not a number");
    assert!(!out.join(MANIFEST).exists(), "a manifest vouches for tables of a failed run");
    assert!(Table::load(&out, pdk::HV_NMOS, "tt").is_err());
}

#[test]
fn failing_deck_names_the_deck_and_the_log_line() {
    let folder = scratch("bad_section").join("run");
    let ngspice = Ngspice::new().unwrap();
    let deck = "* deliberate test deck: the corner section mos_zz does not exist in cornerMOShv.lib\n\
                .lib cornerMOShv.lib mos_zz\nvd d 0 1.5\nxm d d 0 0 sg13_hv_nmos w=10u l=1u ng=1\n\
                .control\nop\n.endc\n.end\n";
    let err = format!("{:#}", ngspice.run(&folder, deck).unwrap_err());
    assert!(err.contains(&format!("ngspice failed on {}", folder.join("deck.sp").display())), "{err}");
    let log = fs::read_to_string(folder.join("ngspice.log")).unwrap();
    let line = err.rsplit(": ").next().unwrap();
    assert!(log.lines().any(|l| l.trim() == line), "'{line}' is not a line of the log:\n{log}");
}

#[test]
fn reduced_sweep_writes_tables_that_pass_the_check() {
    let out = scratch("reduced").join("lut");
    let mut command = tilesizer(&["charac", "--pdk", "ihp-sg13g2", "--dev", DEVICES, "--corners", "tt,sf_hot", "--l", "1u", "--vsb", "0", "--jobs", "2", "--out"]);
    let output = command.arg(&out).output().unwrap();
    assert!(output.status.success(), "{}", stderr(&output));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.contains("wrote 4 tables (4 ngspice runs on 2 jobs"), "{stdout}");
    assert_eq!(files(&out), [MANIFEST, "sg13_hv_nmos.sf_hot.csv", "sg13_hv_nmos.tt.csv", "sg13_hv_pmos.sf_hot.csv", "sg13_hv_pmos.tt.csv"]);
    let manifest: serde_json::Value = serde_json::from_str(&fs::read_to_string(out.join(MANIFEST)).unwrap()).unwrap();
    assert_eq!(manifest["reduced"], true);
    assert_eq!(manifest["corners"][1]["section"], "mos_sf");
    assert_eq!(manifest["corners"][1]["temp"], 85.0);
    assert_eq!(manifest["tables"].as_array().unwrap().len(), 4);

    let output = tilesizer(&["check", "lut", "--dir"]).arg(&out).output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", stderr(&output));
    assert_eq!(stdout.lines().filter(|l| l.contains("lut_")).count(), 20, "{stdout}");
    assert_eq!(files(&out).len(), 5, "check lut left files in {}", out.display());
}

#[test]
fn check_lut_without_sf_hot_fails_before_any_run() {
    let dir = scratch("tt_only");
    for name in files(&fixture()) {
        fs::copy(fixture().join(&name), dir.join(&name)).unwrap();
    }
    let output = tilesizer(&["check", "lut", "--dir"]).arg(&dir).output().unwrap();
    assert_refused(&output, "the tables hold no corner sf_hot");
    assert_eq!(files(&dir).len(), 3);
}

#[test]
fn check_lut_without_tables_fails() {
    let dir = scratch("no_tables");
    let output = tilesizer(&["check", "lut", "--dir"]).arg(&dir).output().unwrap();
    assert_refused(&output, MANIFEST);
}

#[test]
fn fixture_is_what_its_command_writes() {
    // Run from a scratch folder with the same relative --out, so that the command line
    // recorded in the manifest is the same too
    let top = scratch("fixture");
    let output = tilesizer(&FIXTURE).current_dir(&top).output().unwrap();
    assert!(output.status.success(), "{}", stderr(&output));
    let written = top.join("tests/cases/lut");
    assert_eq!(files(&written), files(&fixture()));
    for name in files(&fixture()) {
        let (ours, kept) = (fs::read(written.join(&name)).unwrap(), fs::read(fixture().join(&name)).unwrap());
        assert!(ours == kept, "{name} differs from tests/cases/lut/{name}; rewrite the fixture with its command");
    }
}

#[test]
fn fixture_lookups_and_their_inverse() {
    let nmos = Table::load(&fixture(), pdk::HV_NMOS, "tt").unwrap();
    let pmos = Table::load(&fixture(), pdk::HV_PMOS, "tt").unwrap();
    for (table, target) in [(&nmos, 10.0), (&nmos, 15.0), (&pmos, 8.0), (&pmos, 12.0)] {
        let point = table.at_gm_id(target, 1.5e-6, 1.3, 0.3).unwrap();
        assert!((point.gm_id() / target - 1.0).abs() < 0.01, "{}: {} for {target}", table.device, point.gm_id());
        assert!(point.current_density() > 0.0 && point.gm_cgg() > 0.0);
    }
    // More g_m/I_D asks for less current density, at both lengths
    for l in [1e-6, 2e-6] {
        let low = nmos.at_gm_id(8.0, l, 1.05, 0.0).unwrap();
        let high = nmos.at_gm_id(16.0, l, 1.05, 0.0).unwrap();
        assert!(high.current_density() < low.current_density() && high.vgs < low.vgs);
    }
    // The PMOS of the same length is weaker at the same g_m/I_D
    let n = nmos.at_gm_id(10.0, 1e-6, 1.05, 0.0).unwrap();
    let p = pmos.at_gm_id(10.0, 1e-6, 1.05, 0.0).unwrap();
    assert!(p.current_density() < n.current_density(), "{} {}", p.current_density(), n.current_density());
    assert!(n.get(Quantity::Cgg) > 0.0 && p.get(Quantity::Cgd) > 0.0);
    assert!(nmos.at_gm_id(100.0, 1e-6, 1.05, 0.0).unwrap_err().to_string().contains("above the table's greatest"));
    assert!(nmos.at_gm_id(0.01, 1e-6, 1.05, 0.0).unwrap_err().to_string().contains("below the table's least"));
    assert!(nmos.at_gm_id(10.0, 0.5e-6, 1.05, 0.0).unwrap_err().to_string().contains("outside"));
}

#[test]
fn garbled_or_missing_fixture_fails_to_load() {
    let dir = scratch("garbled_fixture");
    for name in files(&fixture()) {
        fs::copy(fixture().join(&name), dir.join(&name)).unwrap();
    }
    let csv = dir.join("sg13_hv_nmos.tt.csv");
    let text = fs::read_to_string(&csv).unwrap();
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    lines[5] = lines[5].replacen(',', ",x", 5);
    fs::write(&csv, lines.join("\n") + "\n").unwrap();
    let err = Table::load(&dir, pdk::HV_NMOS, "tt").unwrap_err().to_string();
    assert!(err.contains("line 6"), "{err}");
    // A table cut short
    fs::write(&csv, text.lines().take(100).collect::<Vec<_>>().join("\n") + "\n").unwrap();
    assert!(Table::load(&dir, pdk::HV_NMOS, "tt").is_err());
    // No manifest
    fs::remove_file(dir.join(MANIFEST)).unwrap();
    let err = Table::load(&dir, pdk::HV_PMOS, "tt").unwrap_err().to_string();
    assert!(err.contains(MANIFEST), "{err}");
    // A table that the manifest lists, but is missing
    fs::copy(fixture().join(MANIFEST), dir.join(MANIFEST)).unwrap();
    fs::remove_file(dir.join("sg13_hv_pmos.tt.csv")).unwrap();
    assert!(Table::load(&dir, pdk::HV_PMOS, "tt").unwrap_err().to_string().contains("sg13_hv_pmos.tt.csv"));
}
