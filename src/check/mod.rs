//! Our own layout checks on a written GDS: the p+ guard ring around the input pair and
//! the common centroid of its two devices. The file is flattened into rectangles first,
//! and a file that cannot be read is an error, so that a check that did not run can never
//! be taken for a pass.

pub mod bench;
pub mod centroid;
pub mod gds;
pub mod nets;
pub mod op;
pub mod plane;
pub mod ring;

use std::path::{Path, PathBuf};

use anyhow::Result;

use crate::geom::Layer;
use crate::layout::tia_input::CELL;
use crate::pdk::{ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Outcome {
    pub check: &'static str,
    pub passed: bool,
    pub detail: String,
}

impl Outcome {
    pub fn pass(check: &'static str, detail: String) -> Self {
        Outcome { check, passed: true, detail }
    }

    pub fn fail(check: &'static str, detail: String) -> Self {
        Outcome { check, passed: false, detail }
    }
}

#[derive(Clone, Debug)]
pub struct Report {
    pub file: PathBuf,
    pub outcomes: Vec<Outcome>,
}

impl Report {
    pub fn lines(&self) -> Vec<String> {
        self.outcomes
            .iter()
            .map(|o| format!("{}: {} {}: {}", o.check, if o.passed { "pass" } else { "FAIL" }, self.file.display(), o.detail))
            .collect()
    }

    pub fn failures(&self) -> usize {
        self.outcomes.iter().filter(|o| !o.passed).count()
    }

    pub fn outcome(&self, check: &str) -> Option<&Outcome> {
        self.outcomes.iter().find(|o| o.check == check)
    }
}

/// Every layer that a check reads, text layers included
pub fn layers() -> Vec<Layer> {
    let mut layers = vec![ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, PSD, NWELL];
    layers.extend(nets::text_layers());
    layers
}

/// Run every check on the cell of the input pair in `path`.
pub fn run(path: &Path) -> Result<Report> {
    let cell = gds::load(path, CELL, &layers())?;
    Ok(Report { file: path.to_path_buf(), outcomes: vec![ring::check(&cell), centroid::check(&cell)] })
}
