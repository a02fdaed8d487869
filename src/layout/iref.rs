//! The reference `iref` on the band-and-track scheme. The PMOS band on top holds the
//! cascoded mirror, the mirror masters and the start-up pull-up in one n-well, the replica
//! M1r in a well of its own on `tr`, and the small NMOS devices with the start-up sense MSN
//! beside them. Below it the reference pair stands in two rows back to back, each row
//! MN2, MN1 and MN2 segments with a dummy at both ends, so that both devices have their
//! centroid in the middle of the array. R_s lies beside MN2 in the lower row.

use std::collections::BTreeSet;

use anyhow::{anyhow, bail, Result};

use crate::layout::band::{self, Band, Face, Part, Plan};
use crate::layout::Cell;
use crate::size::circuit::{Cell as Owner, Circuit, Mosfet, Resistor};

pub const CELL: &str = "iref";
pub const PORTS: [&str; 6] = ["vdd", "vss", "gp", "vcp", "gn3", "vb11"];
/// Inner nets labelled for our own checks
pub const LABELS: [&str; 2] = ["gn", "rs"];

/// The upper band, left to right. Devices that the design does not hold are left out, as
/// the start-up device is under the start-up fault.
const UPPER: [&str; 13] = ["MSP", "MP2", "MPC2", "MP1", "MPC1", "MPB", "M5r", "M1r", "M3r", "M7r", "M11r", "MS", "MSN"];
const PAIR: (&str, &str) = ("MN1", "MN2");
const SOURCE: &str = "RS";

pub fn draw(circuit: &Circuit) -> Result<Cell> {
    let devices: Vec<Mosfet> = circuit.devices().into_iter().filter(|d| d.cell == Owner::Iref).collect();
    let resistors: Vec<Resistor> = circuit.resistors().into_iter().filter(|r| r.cell == Owner::Iref).collect();
    draw_parts(&devices, &resistors)
}

/// The cell from the devices and resistors of `iref` in the design's lists
pub fn draw_parts(devices: &[Mosfet], resistors: &[Resistor]) -> Result<Cell> {
    let known: BTreeSet<&str> = UPPER.iter().chain([&PAIR.0, &PAIR.1]).copied().collect();
    if let Some(d) = devices.iter().find(|d| !known.contains(d.name.as_str())) {
        bail!("{} of the design has no place in {CELL}", d.name);
    }
    if let Some(r) = resistors.iter().find(|r| r.name != SOURCE) {
        bail!("{} of the design has no place in {CELL}", r.name);
    }
    let find = |name: &str| devices.iter().find(|d| d.name == name).ok_or_else(|| anyhow!("the design holds no {name} of {CELL}"));
    let (unit, wide) = (find(PAIR.0)?, find(PAIR.1)?);
    let rs = resistors.first().ok_or_else(|| anyhow!("the design holds no R_s of {CELL}"))?;

    // Each row of the pair: half of MN1 in the middle, a quarter of MN2 on either side
    let (a, b) = (unit.geometry.fingers, wide.geometry.fingers);
    if a % 4 != 0 || b % 8 != 0 {
        bail!("the pair of {CELL} needs MN1 in a multiple of 4 fingers and MN2 in a multiple of 8, not {a} and {b}");
    }
    let row = || vec![Part::Mos { device: wide, fingers: b / 4, dummies: true }, Part::Mos { device: unit, fingers: a / 2, dummies: true }, Part::Mos { device: wide, fingers: b / 4, dummies: true }];
    let upper: Vec<Part> = UPPER.iter().filter_map(|name| devices.iter().find(|d| d.name == *name)).map(|d| Part::Mos { device: d, fingers: d.geometry.fingers, dummies: false }).collect();
    let mut lower = row();
    lower.push(Part::Resistor(rs));

    let plan = Plan {
        name: CELL,
        bands: vec![Band { face: Face::Down, parts: upper }, Band { face: Face::Up, parts: row() }, Band { face: Face::Down, parts: lower }],
        ports: &PORTS,
        labels: &LABELS,
        right: &[],
        apart: &[],
        isolated: &[],
        centred: false,
        merged: false,
    };
    band::draw(&plan)
}
