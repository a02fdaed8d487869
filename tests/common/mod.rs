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

/// The requests that the layout tests draw besides the default one
#[allow(dead_code)]
pub const REQUESTS: [(&str, &[&str]); 4] = [("default", &[]), ("rf20k", &["--rf", "20k"]), ("ib60u", &["--ib", "60u"]), ("x005", &["--x", "0.05", "--k", "12"])];

/// Sizes a request into a folder of the test's own with one search thread, so that two
/// tests sizing at once keep to two cores, and returns its circuit
#[allow(dead_code)]
pub fn size_request(test: &str, name: &str, args: &[&str]) -> tilesizer::size::circuit::Circuit {
    let out = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(test).join(name);
    let _ = std::fs::remove_dir_all(&out);
    let tables = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/lut");
    let output = Command::new(env!("CARGO_BIN_EXE_tilesizer")).args(["size", "tia", "--jobs", "1", "--lut"]).arg(&tables).arg("--out").arg(&out).args(args).output().unwrap();
    assert!(output.status.success(), "{name}: size failed: {}", String::from_utf8_lossy(&output.stderr));
    tilesizer::size::circuit::Circuit::read(&out.join("tia/design.json")).unwrap()
}
