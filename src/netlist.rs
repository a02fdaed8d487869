//! Schematic netlists, written from the same size values as the layout and never
//! extracted from it.

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use anyhow::{Context, Result};

use crate::geom::um;
use crate::layout::tia_input::{PairSize, CELL, PORTS};
use crate::pdk;

pub fn tia_input(size: &PairSize) -> String {
    let total = size.w * size.fingers as i64;
    let device = |drain: &str, gate: &str| {
        format!(
            "{drain} {gate} tail tail {} w={}u l={}u ng={} m=1",
            pdk::HV_PMOS,
            um(total),
            um(size.l),
            size.fingers
        )
    };
    let mut text = String::new();
    writeln!(text, "* {CELL}: PMOS input pair of the tia, written by tilesizer layout tia").unwrap();
    writeln!(text, "* {} fingers of {}u by {}u for each device, dummies not drawn here", size.fingers, um(size.w), um(size.l)).unwrap();
    writeln!(text, ".subckt {CELL} {}", PORTS.join(" ")).unwrap();
    writeln!(text, "XM1a {}", device("xa", "inp")).unwrap();
    writeln!(text, "XM1b {}", device("xb", "inn")).unwrap();
    writeln!(text, ".ends {CELL}").unwrap();
    text
}

/// Writes under a temporary name and renames, like the GDS writer.
pub fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(dir) = path.parent().filter(|d| !d.as_os_str().is_empty()) {
        fs::create_dir_all(dir).with_context(|| format!("cannot make {}", dir.display()))?;
    }
    let partial = path.with_extension("partial");
    fs::write(&partial, text).with_context(|| format!("cannot write {}", partial.display()))?;
    fs::rename(&partial, path).with_context(|| format!("cannot rename to {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn devices_carry_total_width_and_fingers() {
        let text = tia_input(&PairSize::default());
        assert!(text.contains(".subckt tia_input inp inn xa xb tail vss\n"));
        assert!(text.contains("XM1a xa inp tail tail sg13_hv_pmos w=80u l=0.5u ng=16 m=1\n"));
        assert!(text.contains("XM1b xb inn tail tail sg13_hv_pmos w=80u l=0.5u ng=16 m=1\n"));
    }
}
