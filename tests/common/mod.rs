//! What the tests that simulate the sized design share.

use std::path::Path;
use std::process::Command;

/// Sizes the default request into `out` with the tables of build/lut, and returns the
/// text of its design file
#[allow(dead_code)]
pub fn size_default(out: &Path) -> Result<String, String> {
    let tables = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/lut");
    let output = Command::new(env!("CARGO_BIN_EXE_tilesizer"))
        .args(["size", "tia", "--lut"])
        .arg(&tables)
        .arg("--out")
        .arg(out)
        .output()
        .map_err(|e| format!("cannot start tilesizer: {e}"))?;
    if !output.status.success() {
        return Err(format!("size tia failed: {}", String::from_utf8_lossy(&output.stderr).trim()));
    }
    std::fs::read_to_string(out.join("tia/design.json")).map_err(|e| format!("no design file in {}: {e}", out.display()))
}

/// The requests that the layout tests draw besides the default one, each sized and proved
/// by `tilesizer size tia`: Rf 13.5 kohm (from design review V2, its R1 clamps two in
/// series), Rf 12 kohm with 3 pF, and I_B of 60 uA
#[allow(dead_code)]
pub const REQUESTS: [(&str, &[&str]); 4] = [
    ("default", &[]),
    ("rf13k5", &["--rf", "13.50k", "--cpd", "8.13p", "--ib", "59.0u", "--x", "0.094", "--k", "7.66"]),
    ("ib60u", &["--ib", "60u"]),
    ("rf12k", &["--rf", "12k", "--cpd", "3p"]),
];

/// Requests that the proof refuses but whose circuits the generators must still draw, since
/// they reach the parts of the range that the proved ones do not (a folded feedback network
/// at 20 kohm, X = 0.05 with K = 12, X = 0.09 with K = 6.5): the first candidate of the
/// search, before the proof, from the library
#[allow(dead_code)]
pub const UNPROVED: [(&str, f64, f64, f64, f64, f64); 3] = [("rf20k", 20e3, 5e-12, 40e-6, 0.1, 7.0), ("x005", 5e3, 5e-12, 40e-6, 0.05, 12.0), ("x009", 5e3, 5e-12, 40e-6, 0.09, 6.5)];

/// The circuit of the first candidate of an UNPROVED request, from the tables of build/lut
#[allow(dead_code)]
pub fn first_candidate(name: &str) -> tilesizer::size::circuit::Circuit {
    use tilesizer::size::{self, evaluate::Targets, Request, Tables};
    use tilesizer::units::{Capacitance, Current, Resistance};
    let &(_, rf, cpd, ib, x, k) = UNPROVED.iter().find(|r| r.0 == name).unwrap_or_else(|| panic!("no unproved request {name}"));
    let tables = Tables::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("build/lut")).unwrap();
    let request = Request { rf: Resistance(rf), cpd: Capacitance(cpd), ib: Current(ib), x, k };
    let (ranked, _) = size::candidates(&request, &tables, &Targets::default(), 1).unwrap_or_else(|e| panic!("{name}: {e:#}"));
    ranked.into_iter().next().unwrap_or_else(|| panic!("{name}: no candidate")).circuit
}

/// Sizes a request into a folder of the test's own with four search threads and four
/// ngspice runs of the proof at once, so that the three requests that a test file sizes at
/// once keep to about twelve, and returns its circuit
#[allow(dead_code)]
pub fn size_request(test: &str, name: &str, args: &[&str]) -> tilesizer::size::circuit::Circuit {
    let out = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(test).join(name);
    let _ = std::fs::remove_dir_all(&out);
    let tables = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/lut");
    let output = Command::new(env!("CARGO_BIN_EXE_tilesizer")).args(["size", "tia", "--jobs", "4", "--lut"]).arg(&tables).arg("--out").arg(&out).args(args).output().unwrap();
    assert!(output.status.success(), "{name}: size failed: {}", String::from_utf8_lossy(&output.stderr));
    tilesizer::size::circuit::Circuit::read(&out.join("tia/design.json")).unwrap()
}
