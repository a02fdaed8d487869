//! The gm/ID tables. Each device is swept at a fixed width over L, V_GS, V_DS and V_SB at
//! every corner, one ngspice run a length and a V_SB, and each device and corner becomes one
//! CSV table beside a manifest of the grid. Lookups interpolate inside the grid and refuse
//! any point outside it.
//!
//! PMOS tables hold magnitudes: V_SG, V_SD, V_BS and the current out of the drain.

pub mod sweep;
pub mod table;
pub mod verify;

use std::fs;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::pdk::Mos;

pub use table::{Point, Table};

pub const MANIFEST: &str = "manifest.json";

/// Width of every swept device, in metres.
pub const WIDTH: f64 = 10e-6;

/// The saved quantities, in the order of the table's columns after the grid.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Quantity {
    Id,
    Gm,
    Gds,
    Cgg,
    Cgd,
    Vth,
    Vdsat,
}

impl Quantity {
    pub const ALL: [Quantity; 7] =
        [Quantity::Id, Quantity::Gm, Quantity::Gds, Quantity::Cgg, Quantity::Cgd, Quantity::Vth, Quantity::Vdsat];

    pub fn column(self) -> &'static str {
        match self {
            Quantity::Id => "id",
            Quantity::Gm => "gm",
            Quantity::Gds => "gds",
            Quantity::Cgg => "cgg",
            Quantity::Cgd => "cgd",
            Quantity::Vth => "vth",
            Quantity::Vdsat => "vdsat",
        }
    }

    pub fn unit(self) -> &'static str {
        match self {
            Quantity::Id => "A",
            Quantity::Gm | Quantity::Gds => "S",
            Quantity::Cgg | Quantity::Cgd => "F",
            Quantity::Vth | Quantity::Vdsat => "V",
        }
    }
}

/// An evenly stepped axis, held by its count so that the points never drift.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Axis {
    pub start: f64,
    pub step: f64,
    pub count: usize,
}

impl Axis {
    /// Points from `start` in steps of `step`, up to `stop` at most.
    pub fn span(start: f64, stop: f64, step: f64) -> Result<Axis> {
        if !(step > 0.0) || !step.is_finite() || !(stop >= start) {
            bail!("no points from {start} to {stop} in steps of {step}");
        }
        let count = ((stop - start) / step + 1e-6).floor() as usize + 1;
        Ok(Axis { start, step, count })
    }

    pub fn value(&self, index: usize) -> f64 {
        round_volts(self.start + index as f64 * self.step)
    }

    pub fn values(&self) -> Vec<f64> {
        (0..self.count).map(|i| self.value(i)).collect()
    }
}

/// A length in metres as microns for a deck or a folder name, such as 0.45
pub fn microns(l: f64) -> String {
    crate::geom::um((l * 1e9).round() as i64)
}

/// Grid values are kept to the microvolt, so that 0.05 + 3 x 0.1 is written as 0.35.
pub fn round_volts(value: f64) -> f64 {
    (value * 1e6).round() / 1e6 + 0.0
}

/// The sweep of one device.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Grid {
    /// Channel lengths in metres, rising
    pub lengths: Vec<f64>,
    pub vsb: Vec<f64>,
    pub vds: Axis,
    pub vgs: Axis,
}

impl Grid {
    /// The default grid: eight lengths from the device's shortest to 5 um, V_GS from 0 to
    /// 3.6 V in 25 mV steps, V_DS from 0.05 to 3.55 V in 0.1 V steps and four values of V_SB.
    pub fn default_for(device: &Mos) -> Grid {
        let shortest = device.l_min as f64 / 1e9;
        let mut lengths = vec![shortest];
        lengths.extend([0.6e-6, 0.8e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 5e-6]);
        Grid {
            lengths,
            vsb: vec![0.0, 0.3, 0.6, 1.2],
            vds: Axis::span(0.05, 3.6, 0.1).expect("fixed axis"),
            vgs: Axis::span(0.0, 3.6, 0.025).expect("fixed axis"),
        }
    }

    pub fn runs(&self) -> usize {
        self.lengths.len() * self.vsb.len()
    }

    pub fn points_per_run(&self) -> usize {
        self.vds.count * self.vgs.count
    }

    pub fn rows(&self) -> usize {
        self.runs() * self.points_per_run()
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DeviceEntry {
    pub name: String,
    pub pmos: bool,
    pub grid: Grid,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CornerEntry {
    pub name: String,
    pub section: String,
    pub temp: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct TableEntry {
    pub device: String,
    pub corner: String,
    pub file: String,
    pub rows: usize,
}

/// What a set of tables holds and how it was made.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Manifest {
    pub generator: String,
    pub command: String,
    pub kit: String,
    pub simulator: String,
    /// Set when the grid is not the default one
    pub reduced: bool,
    pub width: f64,
    pub columns: Vec<String>,
    pub units: Vec<String>,
    pub devices: Vec<DeviceEntry>,
    pub corners: Vec<CornerEntry>,
    pub tables: Vec<TableEntry>,
}

impl Manifest {
    pub fn read(dir: &Path) -> Result<Manifest> {
        let path = dir.join(MANIFEST);
        let text = fs::read_to_string(&path)
            .with_context(|| format!("cannot read {}; run tilesizer charac first", path.display()))?;
        let manifest: Manifest =
            serde_json::from_str(&text).with_context(|| format!("{} is not a table manifest", path.display()))?;
        if manifest.columns != table::columns() {
            bail!("{} lists the columns {:?}, not those of this tilesizer", path.display(), manifest.columns);
        }
        Ok(manifest)
    }

    pub fn device(&self, name: &str) -> Result<&DeviceEntry> {
        match self.devices.iter().find(|d| d.name == name) {
            Some(device) => Ok(device),
            None => bail!("the tables hold no {name}"),
        }
    }

    pub fn corner(&self, name: &str) -> Result<&CornerEntry> {
        match self.corners.iter().find(|c| c.name == name) {
            Some(corner) => Ok(corner),
            None => bail!("the tables hold no corner {name}"),
        }
    }
}

pub fn table_file(device: &str, corner: &str) -> String {
    format!("{device}.{corner}.csv")
}

/// Write `text` to `path` under a temporary name first, so that an interrupted run never
/// leaves a file that looks complete.
pub fn write_atomic(path: &Path, text: &[u8]) -> Result<()> {
    let mut partial = path.as_os_str().to_owned();
    partial.push(".partial");
    fs::write(&partial, text).with_context(|| format!("cannot write {}", Path::new(&partial).display()))?;
    fs::rename(&partial, path).with_context(|| format!("cannot rename to {}", path.display()))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::pdk;

    #[test]
    fn default_grid_has_the_planned_size() {
        let grid = Grid::default_for(&pdk::mos(pdk::HV_NMOS).unwrap());
        assert_eq!(grid.lengths.len(), 8);
        assert_eq!(grid.lengths[0], 0.45e-6);
        assert_eq!(grid.vgs.count, 145);
        assert_eq!(grid.vds.count, 36);
        assert_eq!(grid.vds.value(35), 3.55);
        assert_eq!(grid.vds.value(3), 0.35);
        assert_eq!(grid.points_per_run(), 5220);
        assert_eq!(grid.runs(), 32);
        assert_eq!(Grid::default_for(&pdk::mos(pdk::HV_PMOS).unwrap()).lengths[0], 0.4e-6);
    }

    #[test]
    fn axis_ends_at_or_below_its_stop() {
        assert_eq!(Axis::span(0.0, 3.6, 0.1).unwrap().count, 37);
        assert_eq!(Axis::span(0.0, 3.59, 0.1).unwrap().count, 36);
        assert_eq!(Axis::span(1.0, 1.0, 0.1).unwrap().count, 1);
        assert!(Axis::span(0.0, 3.6, 0.0).is_err());
        assert!(Axis::span(0.0, 3.6, -0.1).is_err());
        assert!(Axis::span(1.0, 0.5, 0.1).is_err());
    }

    #[test]
    fn atomic_write_leaves_no_partial_file() {
        let dir = std::env::temp_dir().join(format!("tilesizer-atomic-{}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        let path = dir.join("x.csv");
        write_atomic(&path, b"a,b\n").unwrap();
        assert_eq!(fs::read(&path).unwrap(), b"a,b\n");
        assert!(!dir.join("x.csv.partial").exists());
        fs::remove_dir_all(&dir).unwrap();
    }
}
