//! The amplifier `tia_core` on the band-and-track scheme, mirrored about a vertical axis with
//! half a on the left. The PMOS band on top holds the tail M5 in the middle and the fixed
//! bias, the cascodes and the sense-and-return rows of each half outward. Below it the input
//! pair `tia_input` stands as an instance between the two MIM capacitors, then two NMOS
//! bands back to back (the sinks M3a and M3b in two common-centroid rows in the middle, the
//! drive-and-copy rows, M11 and the clamps outward), and the feedback network `tia_fb` as an
//! instance at the bottom.

use std::collections::BTreeSet;

use anyhow::{anyhow, bail, Result};

use crate::geom::{um, Rect};
use crate::layout::band::{self, Band, Block, Face, Part, Plan};
use crate::layout::mos::STRAP_WIDTH;
use crate::layout::{mim, ring, via, Cell, OXIDE_MARGIN};
use crate::pdk::{self, METAL2, METAL3, METAL4, VIA2, VIA3};
use crate::size::circuit::{Capacitor, Cell as Owner, Circuit, Mosfet};

pub const CELL: &str = "tia_core";
pub const PORTS: [&str; 15] = ["vdd", "vss", "inp", "inn", "outp", "outn", "fbp", "fbn", "trim0", "trim1", "trim2", "gp", "vcp", "gn3", "vb11"];

/// Inner nets labelled for our own checks: the drains of the shared rows
pub const LABELS: [&str; 8] = ["xa", "xb", "d9a", "d9b", "g8a", "g8b", "m10a", "m10b"];

/// Nets of half b, whose columns stand at the right side
const RIGHT: [&str; 5] = ["xb", "outn", "g8b", "fbn", "inp"];
const APART: [(&str, &str); 1] = [("xa", "xb")];
/// Nets whose wiring capacitance sets a pole
const ISOLATED: [&str; 8] = ["inp", "inn", "xa", "xb", "outp", "outn", "g8a", "g8b"];

/// Single devices of the PMOS band from the middle outward, for half a; half b mirrors it
const PMOS_OUTWARD: [&str; 3] = ["M6", "M6c", "M12"];
/// Single devices of the NMOS band from the middle outward, after the drive-and-copy row
const NMOS_OUTWARD: [&str; 3] = ["M11", "D1", "Df"];

const HALF: i64 = STRAP_WIDTH / 2;
/// Metal2 and Metal3 landings of a via stack, tall enough for the least area of M2.d and M3.d
const LANDING: i64 = 500;

pub fn draw(circuit: &Circuit, input: &Cell, feedback: &Cell) -> Result<Cell> {
    let devices: Vec<Mosfet> = circuit.devices().into_iter().filter(|d| d.cell == Owner::TiaCore).collect();
    let capacitors: Vec<Capacitor> = circuit.capacitors().into_iter().filter(|c| c.cell == Owner::TiaCore).collect();
    draw_parts(&devices, &capacitors, input, feedback)
}

/// The cell from the devices and capacitors of `tia_core` in the design's lists, around the
/// drawn cells `tia_input` and `tia_fb`
pub fn draw_parts(devices: &[Mosfet], capacitors: &[Capacitor], input: &Cell, feedback: &Cell) -> Result<Cell> {
    let mut known: BTreeSet<String> = ["M5".to_string()].into();
    for stem in PMOS_OUTWARD.iter().chain(&NMOS_OUTWARD).chain(&["M3", "M7", "M9", "M8", "M10"]) {
        for half in ["a", "b"] {
            known.insert(format!("{stem}{half}"));
        }
    }
    // a clamp stack of more than one device adds D1a_2 and on beside D1a
    let stacked = |name: &str| {
        NMOS_OUTWARD.iter().any(|stem| ["a", "b"].iter().any(|half| name.strip_prefix(&format!("{stem}{half}_")).is_some_and(|k| k.parse::<u32>().is_ok_and(|k| k >= 2))))
    };
    if let Some(d) = devices.iter().find(|d| !known.contains(&d.name) && !stacked(&d.name)) {
        bail!("{} of the design has no place in {CELL}", d.name);
    }
    let find = |name: &str| devices.iter().find(|d| d.name == name).ok_or_else(|| anyhow!("the design holds no {name} of {CELL}"));
    let single = |name: &str| -> Result<Part> {
        let d = find(name)?;
        Ok(Part::Mos { device: d, fingers: d.geometry.fingers, dummies: false })
    };
    // a device and the rest of its stack, D1a then D1a_2 and on, each a part of its own
    let stack = |name: &str| -> Result<Vec<Part>> {
        let mut parts = vec![single(name)?];
        for k in 2.. {
            match devices.iter().find(|d| d.name == format!("{name}_{k}")) {
                Some(d) => parts.push(Part::Mos { device: d, fingers: d.geometry.fingers, dummies: false }),
                None => break,
            }
        }
        Ok(parts)
    };

    // PMOS band: sense and return rows outermost, the diode's fingers in the middle
    let sense_row = |sense: &str, feed: &str| -> Result<Part> { shared_around(find(feed)?, find(sense)?) };
    let mut pmos = vec![sense_row("M8a", "M10b")?];
    for stem in PMOS_OUTWARD.iter().rev() {
        pmos.push(single(&format!("{stem}a"))?);
    }
    pmos.push(single("M5")?);
    for stem in PMOS_OUTWARD {
        pmos.push(single(&format!("{stem}b"))?);
    }
    pmos.push(sense_row("M8b", "M10a")?);

    // Middle: the MIM capacitors either side of the input pair
    let capacitor = |name: &str| -> Result<Part> {
        let c = capacitors.iter().find(|c| c.name == name).ok_or_else(|| anyhow!("the design holds no {name} of {CELL}"))?;
        let drawn = mim::draw(nm(c.w), nm(c.l)).map_err(|e| anyhow!("{name}: {e}"))?;
        Ok(Part::Flat { cell: drawn.cell, terminals: vec![(c.plus.clone(), drawn.top.0, drawn.top.1), (c.minus.clone(), drawn.bottom.0, drawn.bottom.1)] })
    };
    let middle = vec![capacitor("Cfa")?, Part::Instance(input_block(input)?), capacitor("Cfb")?];

    // NMOS bands: the sinks in the middle of both, drive and copy with M11 and the clamps
    // outward in the upper one
    let (sink_a, sink_b) = (find("M3a")?, find("M3b")?);
    let mut upper = Vec::new();
    // half a's stacks run from the edge inward, half b's mirror them
    for stem in NMOS_OUTWARD.iter().rev() {
        upper.extend(stack(&format!("{stem}a"))?.into_iter().rev());
    }
    upper.push(shared_around(find("M7a")?, find("M9a")?)?);
    upper.push(sinks(sink_a, sink_b, true)?);
    upper.push(shared_around(find("M7b")?, find("M9b")?)?);
    for stem in NMOS_OUTWARD {
        upper.extend(stack(&format!("{stem}b"))?);
    }
    let lower = vec![sinks(sink_a, sink_b, false)?];

    let plan = Plan {
        name: CELL,
        bands: vec![
            Band { face: Face::Down, parts: pmos },
            Band { face: Face::Down, parts: middle },
            Band { face: Face::Up, parts: upper },
            Band { face: Face::Down, parts: lower },
            Band { face: Face::Up, parts: vec![Part::Instance(feedback_block(feedback)?)] },
        ],
        ports: &PORTS,
        labels: &LABELS,
        right: &RIGHT,
        apart: &APART,
        isolated: &ISOLATED,
        centred: true,
        merged: true,
    };
    band::draw(&plan)
}

fn nm(metres: f64) -> i64 {
    (metres * 1e9).round() as i64
}

/// A shared row of `outer` split in two even parts around `inner`, on their common gate.
/// A count that is not a multiple of 4 leaves the larger part on the right, in both halves
/// alike, so that a gradient across the cell moves the ratio of both halves the same way.
fn shared_around<'a>(outer: &'a Mosfet, inner: &'a Mosfet) -> Result<Part<'a>> {
    let n = outer.geometry.fingers;
    if n % 2 != 0 || inner.geometry.fingers % 2 != 0 {
        bail!("{} ({n} fingers) and {} ({}) share a row, which needs an even number of fingers for each", outer.name, inner.name, inner.geometry.fingers);
    }
    let left = 2 * (n / 4);
    let mut segments = Vec::new();
    if left > 0 {
        segments.push((outer, left));
    }
    segments.push((inner, inner.geometry.fingers));
    segments.push((outer, n - left));
    Ok(Part::Shared { segments, dummies: true })
}

/// One of the two rows of the sinks: drain-sharing pairs of fingers alternating between the
/// halves, beginning with half a in the upper row and with half b in the lower one
fn sinks<'a>(a: &'a Mosfet, b: &'a Mosfet, upper: bool) -> Result<Part<'a>> {
    let (fa, fb) = (a.geometry.fingers, b.geometry.fingers);
    if fa != fb || fa % 2 != 0 {
        bail!("{} and {} need one even number of fingers for their two rows, not {fa} and {fb}", a.name, b.name);
    }
    // each row holds half of every device's pairs; with an odd count of them (42 fingers)
    // each row begins and ends on the half that it starts with
    let (first, second) = if upper { (a, b) } else { (b, a) };
    let mut segments = Vec::new();
    for k in 0..fa / 2 {
        segments.push((if k % 2 == 0 { first } else { second }, 2));
    }
    Ok(Part::Shared { segments, dummies: true })
}

/// Metal1 pieces of a cell's outer ring at its left and right sides, halfway up
fn ring_ties(cell: &Cell) -> Result<Vec<Rect>> {
    let outer = cell.bbox().ok_or_else(|| anyhow!("{} is empty", cell.name))?.grown(-OXIDE_MARGIN);
    let cy = pdk::on_grid(outer.centre().1);
    Ok(vec![Rect::new(outer.x0, cy - HALF, outer.x0 + ring::WIDTH, cy + HALF), Rect::new(outer.x1 - ring::WIDTH, cy - HALF, outer.x1, cy + HALF)])
}

/// A straight Metal3 exit from a pin to just past the cell's edge, with a Via2 onto the pin
/// where it is on Metal2 and a Via2 down to the landing at the end
fn exit_on_metal3(cell: &Cell, net: &str, up: bool, block: &mut Block) -> Result<()> {
    let (layer, r) = cell.port(net)?;
    let bbox = cell.bbox().expect("a cell with pins has shapes");
    let x = pdk::on_grid(r.centre().0);
    let start = if layer == METAL2 {
        let y = pdk::on_grid(r.centre().1);
        let mut shapes = Cell::new("exit");
        via(&mut shapes, VIA2, METAL2, METAL3, x, y);
        block.shapes.extend(shapes.shapes);
        y
    } else if up {
        r.y1 - HALF
    } else {
        r.y0 + HALF
    };
    let end = if up { bbox.y1 + HALF } else { bbox.y0 - HALF };
    let corridor = Rect::new(x - HALF, start.min(end) - HALF, x + HALF, start.max(end) + HALF);
    if let Some(other) = cell.on(METAL3).find(|m| m.intersection(&corridor.grown(pdk::METALN_SPACE)).is_some() && m.intersection(&r).is_none()) {
        bail!("{}: the exit of {net} at x {} um passes Metal3 at ({}, {}) um", cell.name, um(x), um(other.x0), um(other.y0));
    }
    block.shapes.push((METAL3, corridor));
    let mut shapes = Cell::new("exit");
    via(&mut shapes, VIA2, METAL2, METAL3, x, end);
    block.shapes.extend(shapes.shapes);
    block.exits.push((net.to_string(), x, end));
    Ok(())
}

/// An exit from a Metal3 track up to Metal4 at the track's middle, straight to just past
/// the cell's edge, and down again to a Metal2 landing. The cell holds no Metal4, so the
/// way is free wherever its tracks lie.
fn exit_on_metal4(cell: &Cell, net: &str, up: bool, block: &mut Block) -> Result<()> {
    let (layer, track) = cell.port(net)?;
    if layer != METAL3 {
        bail!("{}: {net} is not on a Metal3 track", cell.name);
    }
    if let Some(m) = cell.on(METAL4).next() {
        bail!("{}: Metal4 at ({}, {}) um is in the way of the exits", cell.name, um(m.x0), um(m.y0));
    }
    let bbox = cell.bbox().expect("a cell with pins has shapes");
    let (x, y) = (pdk::on_grid(track.centre().0), pdk::on_grid(track.centre().1));
    let end = if up { bbox.y1 + LANDING / 2 } else { bbox.y0 - LANDING / 2 };
    let corridor = Rect::new(x - HALF, y.min(end) - HALF, x + HALF, y.max(end) + HALF);
    if let Some((other, _, _)) = block.exits.iter().find(|(_, ex, _)| (ex - x).abs() < STRAP_WIDTH + pdk::METALN_SPACE) {
        bail!("{}: the exits of {net} and {other} are too close at x {} um", cell.name, um(x));
    }
    let mut shapes = Cell::new("exit");
    via(&mut shapes, VIA3, METAL3, METAL4, x, y);
    shapes.add(METAL4, corridor);
    via(&mut shapes, VIA3, METAL3, METAL4, x, end);
    via(&mut shapes, VIA2, METAL2, METAL3, x, end);
    for metal in [METAL2, METAL3] {
        shapes.add(metal, Rect::centred(x, end, STRAP_WIDTH, LANDING));
    }
    block.shapes.extend(shapes.shapes);
    block.exits.push((net.to_string(), x, end));
    Ok(())
}

/// The input pair: its columns leave straight down on Metal3, the tail straight up
fn input_block(input: &Cell) -> Result<Block<'_>> {
    let mut block = Block { cell: input, reflected: false, exits: Vec::new(), shapes: Vec::new(), pins: Vec::new(), ties: ring_ties(input)? };
    for net in ["xa", "inp", "xb", "inn"] {
        exit_on_metal3(input, net, false, &mut block)?;
    }
    exit_on_metal3(input, "tail", true, &mut block)?;
    Ok(block)
}

/// The feedback network, upright below the channel that it faces: half a's nets leave from
/// its upper tracks, half b's from its lower ones, and the trim pins are labelled again
fn feedback_block(feedback: &Cell) -> Result<Block<'_>> {
    let mut block = Block { cell: feedback, reflected: true, exits: Vec::new(), shapes: Vec::new(), pins: Vec::new(), ties: ring_ties(feedback)? };
    for net in ["outp", "fbp", "inn", "xa"] {
        exit_on_metal4(feedback, net, true, &mut block)?;
    }
    for net in ["outn", "fbn", "inp", "xb"] {
        exit_on_metal4(feedback, net, false, &mut block)?;
    }
    for net in ["trim0", "trim1", "trim2"] {
        let (layer, r) = feedback.port(net)?;
        block.pins.push((net.to_string(), layer, r));
    }
    Ok(block)
}
