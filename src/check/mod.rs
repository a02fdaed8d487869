//! Our own layout checks on a written GDS: the p+ guard ring around the input pair, the
//! common centroid of the input pair, of the reference pair and of the matched rows of
//! tia_core, and the pieces of each chain of the feedback network and of R_s against the
//! design file. The cells are
//! flattened into rectangles first, and a file that cannot be read is an error, so that a
//! check that did not run can never be taken for a pass.

pub mod bench;
pub mod centroid;
pub mod gds;
pub mod nets;
pub mod op;
pub mod pieces;
pub mod plane;
pub mod ring;
pub mod wiring;

use std::path::{Path, PathBuf};

use anyhow::Result;

use crate::geom::Layer;
use crate::size::circuit::Cell;
use crate::layout::{iref, tia_core, tia_fb, tia_input};
use crate::pdk::{ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, POLYRES, PSD, VIA1, VIA2, VIA3};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Outcome {
    pub check: String,
    pub passed: bool,
    pub detail: String,
}

impl Outcome {
    pub fn pass(check: impl Into<String>, detail: String) -> Self {
        Outcome { check: check.into(), passed: true, detail }
    }

    pub fn fail(check: impl Into<String>, detail: String) -> Self {
        Outcome { check: check.into(), passed: false, detail }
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
    let mut layers = vec![ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, PSD, NWELL, POLYRES];
    layers.extend(nets::text_layers());
    layers
}

/// Run the checks of the input pair, of the feedback network, of the reference and of the
/// sinks and drive rows of tia_core in `path`, the resistors against the design file
/// `design`. Every cell is read before any check runs, so that a file without one of them
/// is an error and no verdict.
pub fn run(path: &Path, design: &Path) -> Result<Report> {
    let input = gds::load(path, tia_input::CELL, &layers())?;
    let feedback = gds::load(path, tia_fb::CELL, &layers())?;
    let reference = gds::load(path, iref::CELL, &layers())?;
    let core = gds::load(path, tia_core::CELL, &layers())?;
    let feedback_chains = pieces::chains(design, Cell::TiaFb)?;
    let reference_chains = pieces::chains(design, Cell::Iref)?;
    let mut outcomes = vec![
        ring::check(&input),
        centroid::check(&input, &centroid::INPUT),
        pieces::check(&feedback, Cell::TiaFb, &feedback_chains),
        centroid::check(&reference, &centroid::REFERENCE),
        pieces::check(&reference, Cell::Iref, &reference_chains),
    ];
    outcomes.extend(centroid::check_all(&core, &centroid::CORE));
    Ok(Report { file: path.to_path_buf(), outcomes })
}

/// The centroid checks of the two sense-and-return rows of tia_core in `path`, which
/// `run` leaves out
pub fn sense(path: &Path) -> Result<Report> {
    let core = gds::load(path, tia_core::CELL, &layers())?;
    Ok(Report { file: path.to_path_buf(), outcomes: centroid::check_all(&core, &centroid::SENSE) })
}
