//! What the tests that simulate the sized design share.

use std::path::Path;
use std::process::Command;

/// Sizes the default request into `out` with the tables of build/lut, and returns the
/// text of its design file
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
