//! Cells built of bands and channels. Devices stand in bands of finger rows, each band
//! faces the channel above or below it, and every terminal reaches a horizontal Metal3
//! track of its net in that channel on a vertical Metal2 strap, with one Via2 where the two
//! meet. vdd and vss run on Metal4 over the bands, with via stacks down to the sources and
//! to the tie strip along each band's far side. A net with tracks in more than one channel,
//! or on both sides of one, joins them on a Metal2 column at the cell's left side.

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{anyhow, bail, Result};

use crate::geom::{um, Rect};
use crate::layout::mos::{self, Row, PAD_WIDTH, STRAP_WIDTH};
use crate::layout::ring::{self, Tie};
use crate::layout::rppd::Rppd;
use crate::layout::{via, Cell};
use crate::pdk::{self, ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, THICKGATEOX, VIA1, VIA2, VIA3};
use crate::size::circuit::{Mosfet, Resistor};

pub const VDD: &str = "vdd";
pub const VSS: &str = "vss";

/// The channel that a band's gates and straps face
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Face {
    Up,
    Down,
}

/// One entry of a band, left to right
#[derive(Clone, Debug)]
pub enum Part<'a> {
    /// `fingers` of a device in one row of their own, with a shorted dummy at each end
    /// where `dummies` is set
    Mos { device: &'a Mosfet, fingers: u32, dummies: bool },
    /// Devices on one gate, source and body in one row of shared diffusion, left to right,
    /// each an even number of fingers, so that every segment begins and ends on the source
    Shared { segments: Vec<(&'a Mosfet, u32)>, dummies: bool },
    /// An rppd lying along the band, its first head on the left
    Resistor(&'a Resistor),
    /// Shapes drawn elsewhere with their channel below, such as a MIM capacitor, and the
    /// Metal2 landings where their nets leave for the channel
    Flat { cell: Cell, terminals: Vec<(String, i64, i64)> },
    /// Another cell placed as an instance
    Instance(Block<'a>),
}

/// A cell placed in a band, with its nets brought to its edges. The shapes are given in
/// the instance's own coordinates and drawn in the parent: each exit is a landing on
/// Metal2 at the instance's edge, and an exit above the instance's centre (as placed in a
/// band drawn with its channel below) goes to the channel on the band's far side.
#[derive(Clone, Debug)]
pub struct Block<'a> {
    pub cell: &'a Cell,
    /// reflected about the x axis, as the band is drawn with its channel below
    pub reflected: bool,
    pub exits: Vec<(String, i64, i64)>,
    pub shapes: Vec<(crate::geom::Layer, Rect)>,
    /// pins of the instance's ports that the parent labels again, on the same metal
    pub pins: Vec<(String, crate::geom::Layer, Rect)>,
    /// pieces of the instance's vss ring on Metal1, each joined by a Metal1 bar to the
    /// parent's ring on its own side
    pub ties: Vec<Rect>,
}

#[derive(Clone, Debug)]
pub struct Band<'a> {
    pub face: Face,
    pub parts: Vec<Part<'a>>,
}

/// A cell as its bands from the top down, the ports that get pins (vdd on Metal4, vss on
/// the ring and the rest on a track of theirs) and inner nets that get a text label
pub struct Plan<'a> {
    pub name: &'a str,
    pub bands: Vec<Band<'a>>,
    pub ports: &'a [&'a str],
    pub labels: &'a [&'a str],
    /// nets whose column stands at the right side rather than the left
    pub right: &'a [&'a str],
    /// pairs of nets whose tracks never lie next to each other in a channel
    pub apart: &'a [(&'a str, &'a str)],
    /// nets whose tracks and columns keep an empty row or column from any other that runs
    /// beside them
    pub isolated: &'a [&'a str],
    /// every band centred on x = 0, for a cell mirrored about that axis
    pub centred: bool,
    /// a net that the bands on both sides of a channel reach gets one track between them,
    /// rather than one on each side joined at a column
    pub merged: bool,
}

// Parts and bands
const PART_SPACE: i64 = 700;
/// Active areas of a well and of the substrate, or of wells on two nets, stand this far
/// apart: NW.d1 or twice NW.c1 and NW.b1, with room to spare
const WELL_TO_SUBSTRATE: i64 = pdk::NWELL_ENCLOSES_PACTIV_TGO + pdk::NWELL_TO_NACTIV_TGO + 300;
const WELL_TO_WELL: i64 = 2 * pdk::NWELL_ENCLOSES_PACTIV_TGO + pdk::NWELL_SPACE_OTHER_NET + 300;
/// From the band's far edge to its tie strip. It keeps the strip's pSD pSD.j1 from an NMOS
/// gate and EXTB.c from a resistor's EXTBlock, and its Metal1 clear of the dummies' heads.
const TIE_GAP: i64 = 450;
const STRIP: i64 = ring::WIDTH;
const STRIP_IMPLANT: i64 = 100;
const STRIP_TAP_PITCH: i64 = 5000;
/// A resistor's poly starts this far into the band from the channel side
const RESISTOR_LIFT: i64 = 600;
/// Below this channel length a dummy's head pad is joined to the source strap beside it as
/// well as to the outer one
const DUMMY_L_MIN: i64 = 1000;
/// M1.d, in nm2
const METAL1_AREA_MIN: i64 = 90_000;
const DUMMY_HEAD: i64 = pdk::POLY_CONT_TO_ACTIV + pdk::CONT_SIZE + pdk::POLY_ENCLOSES_CONT;

// Channels and columns
pub const TRACK_PITCH: i64 = STRAP_WIDTH + 250;
pub const TRACK_GAP: i64 = 300;
/// A track long enough for the least Metal3 area
pub const TRACK_MIN: i64 = 1000;
const CHANNEL_GAP: i64 = 500;
pub const COLUMN_PITCH: i64 = STRAP_WIDTH + 250;
const COLUMN_CLEAR: i64 = 800;

// Supplies and ring
const CONNECTOR: i64 = 2000;
const CONNECTOR_MIN: i64 = 1000;
const RING_MARGIN: i64 = 700;
const HALF: i64 = STRAP_WIDTH / 2;
const STACK_LANDING: i64 = 500;

fn nm(metres: f64) -> i64 {
    (metres * 1e9).round() as i64
}

fn is_supply(net: &str) -> bool {
    net == VDD || net == VSS
}

/// The well a part stands in: an n-well on its body net, or the substrate
#[derive(Clone, Debug, PartialEq, Eq)]
enum Body {
    Well(String),
    Substrate,
}

impl Body {
    fn supply(&self) -> Option<&str> {
        match self {
            Body::Well(net) if is_supply(net) => Some(net),
            Body::Well(_) => None,
            Body::Substrate => Some(VSS),
        }
    }
}

/// A point where a strap or a via stack starts
#[derive(Clone, Debug)]
struct Terminal {
    net: String,
    x: i64,
    y: i64,
}

/// A part or a band drawn with its channel below (Face::Down)
#[derive(Debug)]
struct Drawn {
    cell: Cell,
    terminals: Vec<Terminal>,
    /// via stacks from Metal1 to Metal4
    taps: Vec<Terminal>,
    runs: Vec<Run>,
    /// terminals that leave for the channel on the far side
    away: Vec<Terminal>,
    /// the ports of instances to label again, and the pieces of their rings to tie out
    pins: Vec<(String, crate::geom::Layer, Rect)>,
    ties: Vec<Rect>,
}

/// Parts side by side on one body, with the tie strip along their far side
#[derive(Clone, Debug)]
struct Run {
    body: Body,
    /// active areas, or a resistor's poly
    core: Rect,
    /// Metal1 straps on a body net that is not a supply, which rise to the strip: x and top
    body_straps: Vec<(i64, i64)>,
}

impl Drawn {
    fn moved(self, f: impl Fn(Rect) -> Rect + Copy) -> Drawn {
        let point = |t: Terminal| {
            let (x, y) = f(Rect::new(t.x, t.y, t.x, t.y)).centre();
            Terminal { x, y, ..t }
        };
        Drawn {
            cell: self.cell.transformed(f),
            terminals: self.terminals.into_iter().map(point).collect(),
            taps: self.taps.into_iter().map(point).collect(),
            away: self.away.into_iter().map(point).collect(),
            pins: self.pins.into_iter().map(|(net, layer, r)| (net, layer, f(r))).collect(),
            ties: self.ties.into_iter().map(f).collect(),
            runs: self
                .runs
                .into_iter()
                .map(|run| Run {
                    core: f(run.core),
                    body_straps: run.body_straps.iter().map(|&(x, y)| f(Rect::new(x, y, x, y)).centre()).collect(),
                    ..run
                })
                .collect(),
        }
    }
}

/// Via1, Via2 and Via3 stacked on a point, with their landings. The Metal2 and Metal3
/// landings are drawn taller than a via's, to the least area of M2.d and M3.d.
fn stack(cell: &mut Cell, x: i64, y: i64) {
    via(cell, VIA1, METAL1, METAL2, x, y);
    via(cell, VIA2, METAL2, METAL3, x, y);
    via(cell, VIA3, METAL3, METAL4, x, y);
    for metal in [METAL2, METAL3] {
        cell.add(metal, Rect::centred(x, y, STRAP_WIDTH, STACK_LANDING));
    }
}

/// A terminal of `net`: a via stack on a supply, or a Via1 landing where a strap starts
fn terminal(drawn: &mut Drawn, net: &str, x: i64, y: i64) {
    if is_supply(net) {
        stack(&mut drawn.cell, x, y);
        drawn.taps.push(Terminal { net: net.to_string(), x, y });
    } else {
        via(&mut drawn.cell, VIA1, METAL1, METAL2, x, y);
        drawn.terminals.push(Terminal { net: net.to_string(), x, y });
    }
}

fn draw_mos(device: &Mosfet, fingers: u32, dummies: bool) -> Result<Drawn> {
    draw_row(&[(device, fingers)], dummies)
}

/// One row of shared diffusion: the segments' devices share the gate, the source and the
/// body, and each drain is shared by two fingers of its own segment
fn draw_row(segments: &[(&Mosfet, u32)], dummies: bool) -> Result<Drawn> {
    let (device, _) = *segments.first().ok_or_else(|| anyhow!("a row holds no device"))?;
    let fingers: u32 = segments.iter().map(|(_, n)| n).sum();
    let g = &device.geometry;
    let (w, l) = (nm(g.finger_width), nm(g.l));
    for (other, n) in segments {
        let o = &other.geometry;
        if (other.gate.as_str(), other.source.as_str(), other.bulk.as_str(), o.pmos) != (device.gate.as_str(), device.source.as_str(), device.bulk.as_str(), g.pmos) || nm(o.finger_width) != w || nm(o.l) != l {
            bail!("{} and {} differ in gate, source, body or finger and cannot share a row", device.name, other.name);
        }
        if segments.len() > 1 && (*n == 0 || n % 2 != 0) {
            bail!("{}: {n} fingers in a shared row, which needs an even number for every device", other.name);
        }
    }
    let l_min = if g.pmos { pdk::HV_PMOS_L_MIN } else { pdk::HV_NMOS_L_MIN };
    if l < l_min || w < nm(crate::size::circuit::WIDTH_MIN) || fingers == 0 {
        bail!("{}: {fingers} fingers of {} um by {} um are below the least size of {}", device.name, um(w), um(l), g.model());
    }
    if dummies && fingers % 2 != 0 {
        bail!("{}: a row with dummies needs an even number of fingers, not {fingers}", device.name);
    }
    let drains: Vec<&str> = segments.iter().flat_map(|(d, n)| std::iter::repeat_n(d.drain.as_str(), *n as usize)).collect();
    let body = if g.pmos {
        Body::Well(device.bulk.clone())
    } else if device.bulk == VSS {
        Body::Substrate
    } else {
        bail!("{}: an NMOS body on {} needs a well of its own, which is not drawn", device.name, device.bulk);
    };

    let edge = usize::from(dummies);
    let gates = fingers as usize + 2 * edge;
    let row = Row { gates, w, l }.draw();
    let mut drawn = Drawn { cell: row.cell.clone(), terminals: Vec::new(), taps: Vec::new(), runs: Vec::new(), away: Vec::new(), pins: Vec::new(), ties: Vec::new() };

    // Gate bar on the channel side, below the dummies' end caps
    let real = &row.gate_x[edge..edge + fingers as usize];
    let top = -pdk::GAT_ENDCAP - if dummies { pdk::GAT_SPACE } else { 0 };
    let bottom = top - mos::GATE_BAR;
    if dummies {
        for &(x0, x1) in real {
            drawn.cell.add(GATPOLY, Rect::new(x0, top, x1, -pdk::GAT_ENDCAP));
        }
    }
    drawn.cell.add(GATPOLY, Rect::new(mos::GATE_BAR_REACH, bottom, real[real.len() - 1].1, top));
    let (cx, cy) = (mos::GATE_BAR_REACH + 70 + pdk::CONT_SIZE / 2, (top + bottom) / 2);
    drawn.cell.add(CONT, Rect::centred(cx, cy, pdk::CONT_SIZE, pdk::CONT_SIZE));
    drawn.cell.add(METAL1, Rect::centred(cx, cy, PAD_WIDTH, STRAP_WIDTH));
    terminal(&mut drawn, &device.gate, cx, cy);

    // Diffusions: landings at the channel end of each strap, stacks at the far end
    let strap = (row.contact_y.0 - pdk::METAL_ENDCAP, row.contact_y.1 + pdk::METAL_ENDCAP);
    // A strap over a single contact is drawn taller, to the least Metal1 area
    let short = (METAL1_AREA_MIN / STRAP_WIDTH + 1 - (strap.1 - strap.0)).max(0);
    let grow = pdk::on_grid(short / 2 + pdk::GRID);
    let strap = if short > 0 { (strap.0 - grow, strap.1 + grow) } else { strap };
    let mut body_straps = Vec::new();
    for (k, &x) in row.diffusion_x.iter().enumerate() {
        if short > 0 {
            drawn.cell.add(METAL1, Rect::new(x - HALF, strap.0, x + HALF, strap.1));
        }
        let outer = dummies && (k == 0 || k == gates);
        let net = if outer || (k - edge) % 2 == 0 { device.source.as_str() } else { drains[k - edge - 1] };
        let y = if is_supply(net) { strap.1 - HALF } else { strap.0 + HALF };
        terminal(&mut drawn, net, x, y);
        if body == Body::Well(net.to_string()) && !is_supply(net) {
            body_straps.push((x, strap.1));
        }
    }

    // Each dummy's gate is contacted past the far end of its finger and tied to its outer
    // diffusion, which is on the source
    if dummies {
        for (gate, outer, inner) in [(0, 0, 1), (gates - 1, gates, gates - 1)] {
            let (x0, x1) = row.gate_x[gate];
            let cx = pdk::on_grid((x0 + x1) / 2);
            drawn.cell.add(GATPOLY, Rect::new(x0, w, x1, w + DUMMY_HEAD));
            let contact = Rect::new(cx - pdk::CONT_SIZE / 2, w + pdk::POLY_CONT_TO_ACTIV, cx + pdk::CONT_SIZE / 2, w + pdk::POLY_CONT_TO_ACTIV + pdk::CONT_SIZE);
            drawn.cell.add(CONT, contact);
            let pad = Rect::new(cx - HALF + 15, contact.y0 - pdk::METAL_ENDCAP, cx + HALF - 15, contact.y1 + pdk::METAL_ENDCAP);
            let ox = row.diffusion_x[outer];
            drawn.cell.add(METAL1, Rect::new(pad.x0.min(ox - HALF), pad.y0, pad.x1.max(ox + HALF), pad.y1));
            drawn.cell.add(METAL1, Rect::new(ox - HALF, strap.1 - HALF, ox + HALF, pad.y1));
            // Over a short gate the pad comes closer than M1.b to the source strap beside
            // it, so the two are joined
            if l < DUMMY_L_MIN {
                let ix = row.diffusion_x[inner];
                drawn.cell.add(METAL1, Rect::new(pad.x0.min(ix - HALF), pad.y0, pad.x1.max(ix + HALF), pad.y1));
                drawn.cell.add(METAL1, Rect::new(ix - HALF, strap.1 - HALF, ix + HALF, pad.y1));
            }
        }
    }

    if g.pmos {
        let gate_enclosure = pdk::PSD_ENCLOSES_HV_GATE;
        drawn.cell.add(PSD, Rect::new(-pdk::PSD_ENCLOSES_PACTIV_NWELL, -gate_enclosure, row.activ.x1 + pdk::PSD_ENCLOSES_PACTIV_NWELL, w + gate_enclosure));
    }
    drawn.runs.push(Run { body, core: row.activ, body_straps });
    Ok(drawn)
}

/// An rppd turned to lie along the band, its first head on the left
fn draw_resistor(resistor: &Resistor) -> Result<Drawn> {
    let piece = Rppd { w: nm(resistor.w), l: nm(resistor.l), bends: resistor.bends }.draw().map_err(|e| anyhow!("{}: {e}", resistor.name))?;
    let turn = |r: Rect| Rect::new(r.y0, -r.x1, r.y1, -r.x0);
    let poly = turn(piece.poly);
    let lift = |r: Rect| turn(r).shifted(0, RESISTOR_LIFT - poly.y0);
    let mut drawn = Drawn { cell: piece.cell.transformed(lift), terminals: Vec::new(), taps: Vec::new(), runs: Vec::new(), away: Vec::new(), pins: Vec::new(), ties: Vec::new() };
    for (head, net) in piece.heads.iter().zip([&resistor.plus, &resistor.minus]) {
        let (x, y) = lift(*head).centre();
        terminal(&mut drawn, net, x, y);
    }
    drawn.runs.push(Run { body: Body::Substrate, core: lift(piece.poly), body_straps: Vec::new() });
    Ok(drawn)
}

/// Parts left to right from x = 0, with their channel below
fn draw_band(band: &Band) -> Result<Drawn> {
    let mut out = Drawn { cell: Cell::new("band"), terminals: Vec::new(), taps: Vec::new(), runs: Vec::new(), away: Vec::new(), pins: Vec::new(), ties: Vec::new() };
    let mut cursor = 0;
    for part in &band.parts {
        let drawn = match part {
            Part::Mos { device, fingers, dummies } => draw_mos(device, *fingers, *dummies)?,
            Part::Shared { segments, dummies } => draw_row(segments, *dummies)?,
            Part::Resistor(resistor) => draw_resistor(resistor)?,
            Part::Flat { cell, terminals } => draw_flat(cell, terminals),
            Part::Instance(block) => draw_instance(block)?,
        };
        let bbox = drawn.cell.bbox().expect("a part has shapes");
        let mut dx = cursor - bbox.x0;
        if let (Some(last), Some(run)) = (out.runs.last(), drawn.runs.first()) {
            let gap = match (&last.body, &run.body) {
                (a, b) if a == b => 0,
                (Body::Well(_), Body::Well(_)) => WELL_TO_WELL,
                _ => WELL_TO_SUBSTRATE,
            };
            dx = dx.max(last.core.x1 + gap - run.core.x0);
        }
        let dx = pdk::on_grid(dx);
        let drawn = drawn.moved(move |r| r.shifted(dx, 0));
        cursor = bbox.x1 + dx + PART_SPACE;
        out.cell.extend(drawn.cell);
        out.terminals.extend(drawn.terminals);
        out.taps.extend(drawn.taps);
        out.away.extend(drawn.away);
        out.pins.extend(drawn.pins);
        out.ties.extend(drawn.ties);
        for run in drawn.runs {
            match out.runs.last_mut() {
                Some(last) if last.body == run.body => {
                    last.core = last.core.union(&run.core);
                    last.body_straps.extend(run.body_straps);
                }
                _ => out.runs.push(run),
            }
        }
    }
    if band.parts.is_empty() {
        bail!("a band holds no part");
    }
    Ok(out)
}

/// Shapes drawn elsewhere, with Metal2 landings where their nets leave
fn draw_flat(cell: &Cell, terminals: &[(String, i64, i64)]) -> Drawn {
    let terminals = terminals.iter().map(|(net, x, y)| Terminal { net: net.clone(), x: *x, y: *y }).collect();
    Drawn { cell: cell.clone(), terminals, taps: Vec::new(), runs: Vec::new(), away: Vec::new(), pins: Vec::new(), ties: Vec::new() }
}

/// An instance with its exits, the shapes that bring its nets out, its pins and its ties
fn draw_instance(block: &Block) -> Result<Drawn> {
    let flip = |r: Rect| if block.reflected { r.mirrored_y() } else { r };
    let mut cell = Cell::new("instance");
    cell.place(block.cell, 0, 0, block.reflected);
    for (layer, r) in &block.shapes {
        cell.add(*layer, flip(*r));
    }
    let bbox = cell.bbox().expect("an instance has a box");
    let mut drawn = Drawn { cell, terminals: Vec::new(), taps: Vec::new(), runs: Vec::new(), away: Vec::new(), pins: Vec::new(), ties: Vec::new() };
    let (_, middle) = bbox.centre();
    for (net, x, y) in &block.exits {
        let (x, y) = flip(Rect::new(*x, *y, *x, *y)).centre();
        let t = Terminal { net: net.clone(), x, y };
        if y > middle {
            drawn.away.push(t);
        } else {
            drawn.terminals.push(t);
        }
    }
    drawn.pins = block.pins.iter().map(|(net, layer, r)| (net.clone(), *layer, flip(*r))).collect();
    for r in &block.ties {
        if !bbox.touches(&flip(*r)) {
            bail!("{}: a tie at ({}, {}) um lies outside the instance", block.cell.name, um(r.x0), um(r.y0));
        }
        drawn.ties.push(flip(*r));
    }
    Ok(drawn)
}

/// Rows of one side of a channel by the left-edge rule: each net gets one track, and nets
/// whose tracks do not overlap share a row. Row 0 lies next to the band.
pub fn assign_rows(spans: &BTreeMap<String, (i64, i64)>, gap: i64) -> BTreeMap<String, usize> {
    let mut order: Vec<(&String, &(i64, i64))> = spans.iter().collect();
    order.sort_by_key(|(net, (x0, _))| (*x0, (*net).clone()));
    let mut ends: Vec<i64> = Vec::new();
    let mut rows = BTreeMap::new();
    for (net, &(x0, x1)) in order {
        let row = match ends.iter().position(|&end| end + gap <= x0) {
            Some(row) => row,
            None => {
                ends.push(i64::MIN);
                ends.len() - 1
            }
        };
        ends[row] = x1;
        rows.insert(net.clone(), row);
    }
    rows
}

/// Rows of one side reordered so that the nets of each pair lie apart. Where both are on
/// the side in different rows, the first goes next to the band and the second farthest
/// from it, with at least an empty row between them. A net that is alone on its side goes
/// next to the band, away from the channel's other side.
fn keep_apart(rows: BTreeMap<String, usize>, apart: &[(&str, &str)]) -> BTreeMap<String, usize> {
    let count = rows.values().max().map_or(0, |m| m + 1);
    let mut order: Vec<Option<usize>> = (0..count).map(Some).collect();
    for (a, b) in apart {
        match (rows.get(*a), rows.get(*b)) {
            (Some(&ra), Some(&rb)) if ra != rb => {
                order.retain(|r| *r != Some(ra) && *r != Some(rb));
                order.insert(0, Some(ra));
                if order.len() == 1 {
                    order.push(None);
                }
                order.push(Some(rb));
            }
            (Some(&r), None) | (None, Some(&r)) => {
                order.retain(|x| *x != Some(r));
                order.insert(0, Some(r));
            }
            _ => {}
        }
    }
    let moved: BTreeMap<usize, usize> = order.iter().enumerate().filter_map(|(new, old)| old.map(|old| (old, new))).collect();
    rows.into_iter().map(|(net, row)| (net, moved[&row])).collect()
}

/// Middle rows reordered, as little as they must be, so that no strap from above to a
/// lower row passes a strap of another net from below to a higher row. Each such pair of
/// straps orders its two rows, and the rows are sorted by those orders.
fn clear_of_straps(rows: BTreeMap<String, usize>, straps: &[(String, i64, bool)]) -> Result<BTreeMap<String, usize>> {
    let count = rows.values().max().map_or(0, |m| m + 1);
    let mut before: BTreeSet<(usize, usize)> = BTreeSet::new();
    for (net, x, _) in straps.iter().filter(|s| s.2) {
        for (other, ox, _) in straps.iter().filter(|s| !s.2) {
            let (i, j) = (rows[net], rows[other]);
            if net != other && i != j && (ox - x).abs() < STRAP_WIDTH + pdk::METALN_SPACE {
                before.insert((i, j));
            }
        }
    }
    let mut order = Vec::new();
    let mut left: Vec<usize> = (0..count).collect();
    while !left.is_empty() {
        let Some(k) = left.iter().position(|r| !before.iter().any(|(i, j)| j == r && left.contains(i))) else {
            let names: Vec<&String> = rows.iter().filter(|(_, r)| left.contains(r)).map(|(n, _)| n).collect();
            bail!("the straps of {names:?} cross each other in every order of their tracks");
        };
        order.push(left.remove(k));
    }
    let moved: BTreeMap<usize, usize> = order.iter().enumerate().map(|(new, old)| (*old, new)).collect();
    Ok(rows.into_iter().map(|(net, row)| (net, moved[&row])).collect())
}

/// Rows of one side with an empty row on either side of each row that holds an isolated
/// net, where another row lies there
fn isolate(rows: BTreeMap<String, usize>, isolated: &[&str]) -> BTreeMap<String, usize> {
    let count = rows.values().max().map_or(0, |m| m + 1);
    let loud: BTreeSet<usize> = rows.iter().filter(|(n, _)| isolated.contains(&n.as_str())).map(|(_, r)| *r).collect();
    let mut moved = BTreeMap::new();
    let mut next = 0;
    for row in 0..count {
        if row > 0 && (loud.contains(&row) || loud.contains(&(row - 1))) {
            next += 1;
        }
        moved.insert(row, next);
        next += 1;
    }
    rows.into_iter().map(|(net, row)| (net, moved[&row])).collect()
}

/// Where a track lies in a channel: among the rows reached from the band above, among
/// those reached from below, or between them for a net that both bands reach
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Place {
    Above,
    Middle,
    Below,
}

/// A group of rows in a channel: the channel's index from the top, and its place
type Side = (usize, Place);

/// A tie strip along the far side of a run, or of two runs back to back
struct Strip {
    body: Body,
    x: (i64, i64),
    y: (i64, i64),
    /// the run is alone in its band, so the strip reaches the ring at both ends
    to_ring: bool,
}

/// A strip from `x.0` to `x.1`, with its via stacks up to Metal4 over the run alone, clear
/// of the columns beside the bands
fn draw_strip(cell: &mut Cell, strip: &Strip, x: (i64, i64)) {
    let bar = Rect::new(x.0, strip.y.0, x.1, strip.y.1);
    cell.add(ACTIV, bar);
    cell.add(METAL1, bar);
    if strip.body == Body::Substrate {
        cell.add(PSD, bar.grown(STRIP_IMPLANT));
    }
    let cy = (strip.y.0 + strip.y.1) / 2;
    let pitch = pdk::CONT_SIZE + pdk::CONT_SPACE + 2 * pdk::GRID;
    let count = ((x.1 - x.0 - 2 * pdk::ACTIV_ENCLOSES_CONT - pdk::CONT_SIZE) / pitch).max(0) + 1;
    let start = pdk::on_grid(x.0 + (x.1 - x.0 - (count - 1) * pitch) / 2);
    for k in 0..count {
        cell.add(CONT, Rect::centred(start + k * pitch, cy, pdk::CONT_SIZE, pdk::CONT_SIZE));
    }
    if strip.body.supply().is_none() {
        return;
    }
    let run = strip.x;
    let taps = ((run.1 - run.0 - STRAP_WIDTH) / STRIP_TAP_PITCH).max(1) + 1;
    for k in 0..taps {
        stack(cell, pdk::on_grid(run.0 + HALF + (run.1 - run.0 - STRAP_WIDTH) * k / (taps - 1)), cy);
    }
}

pub fn draw(plan: &Plan) -> Result<Cell> {
    // Bands with their channel below, turned over where they face up
    let mut bands = Vec::new();
    for (k, band) in plan.bands.iter().enumerate() {
        let drawn = draw_band(band).map_err(|e| anyhow!("band {} of {}: {e}", k + 1, plan.name))?;
        let drawn = match band.face {
            Face::Down => drawn,
            Face::Up => drawn.moved(|r| r.mirrored_y()),
        };
        let dx = if plan.centred { -pdk::on_grid(drawn.cell.bbox().expect("a band has shapes").centre().0) } else { 0 };
        bands.push(drawn.moved(move |r| r.shifted(dx, 0)));
    }
    let faces: Vec<Face> = plan.bands.iter().map(|b| b.face).collect();

    // Spans of each net on each side of a channel; a net on more than one side gets a column
    let side_of = |k: usize| -> Side {
        match faces[k] {
            Face::Down => (k + 1, Place::Above),
            Face::Up => (k, Place::Below),
        }
    };
    let far_side_of = |k: usize| -> Side {
        match faces[k] {
            Face::Down => (k, Place::Below),
            Face::Up => (k + 1, Place::Above),
        }
    };
    let mut spans: BTreeMap<Side, BTreeMap<String, (i64, i64)>> = BTreeMap::new();
    for (k, band) in bands.iter().enumerate() {
        for (side, t) in band.terminals.iter().map(|t| (side_of(k), t)).chain(band.away.iter().map(|t| (far_side_of(k), t))) {
            let span = spans.entry(side).or_default().entry(t.net.clone()).or_insert((t.x - HALF, t.x + HALF));
            *span = (span.0.min(t.x - HALF), span.1.max(t.x + HALF));
        }
    }
    // A net that the bands on both sides of a channel reach gets one track between them
    let mut middle: BTreeMap<Side, BTreeMap<String, (i64, i64)>> = BTreeMap::new();
    if plan.merged {
        let channels: BTreeSet<usize> = spans.keys().map(|(c, _)| *c).collect();
        for c in channels {
            let above: BTreeSet<String> = spans.get(&(c, Place::Above)).map(|m| m.keys().cloned().collect()).unwrap_or_default();
            for net in above {
                if let Some(b) = spans.get_mut(&(c, Place::Below)).and_then(|m| m.remove(&net)) {
                    let a = spans.get_mut(&(c, Place::Above)).and_then(|m| m.remove(&net)).expect("the net is above");
                    middle.entry((c, Place::Middle)).or_default().insert(net, (a.0.min(b.0), a.1.max(b.1)));
                }
            }
        }
        spans.retain(|_, m| !m.is_empty());
        spans.extend(middle);
    }
    let shared: BTreeSet<(usize, String)> = spans.iter().filter(|((_, place), _)| *place == Place::Middle).flat_map(|((c, _), m)| m.keys().map(move |net| (*c, net.clone()))).collect();
    let place_of = |side: Side, net: &str| -> Side {
        if shared.contains(&(side.0, net.to_string())) {
            (side.0, Place::Middle)
        } else {
            side
        }
    };
    let mut sides_of: BTreeMap<&String, usize> = BTreeMap::new();
    for net in spans.values().flat_map(|s| s.keys()) {
        *sides_of.entry(net).or_default() += 1;
    }
    let left = bands.iter().filter_map(|b| b.cell.bbox()).map(|b| b.x0).min().expect("bands have shapes");
    let right = bands.iter().filter_map(|b| b.cell.bbox()).map(|b| b.x1).max().expect("bands have shapes");
    let joined: Vec<&String> = sides_of.iter().filter(|(_, count)| **count > 1).map(|(net, _)| *net).collect();
    let mut columns: BTreeMap<String, i64> = BTreeMap::new();
    let (on_right, on_left): (Vec<&String>, Vec<&String>) = joined.into_iter().partition(|net| plan.right.contains(&net.as_str()));
    // quiet columns nearest the bands, then each isolated one a column apart from the next
    for (nets, edge, sense) in [(on_left, left, -1), (on_right, right, 1)] {
        let (loud, quiet): (Vec<&String>, Vec<&String>) = nets.into_iter().partition(|net| plan.isolated.contains(&net.as_str()));
        let mut offset = COLUMN_CLEAR + HALF;
        for (k, net) in quiet.iter().chain(&loud).enumerate() {
            if k > 0 {
                offset += if plan.isolated.contains(&net.as_str()) { 2 * COLUMN_PITCH } else { COLUMN_PITCH };
            }
            columns.insert((*net).clone(), edge + sense * offset);
        }
    }

    // Tracks of each side by the left-edge rule
    for side in spans.values_mut() {
        for (net, span) in side.iter_mut() {
            if let Some(&x) = columns.get(net) {
                *span = (span.0.min(x - HALF), span.1.max(x + HALF));
            }
            let short = TRACK_MIN - (span.1 - span.0);
            if short > 0 {
                span.1 += pdk::on_grid(short + pdk::GRID);
            }
        }
    }
    // Straps to the middle tracks, by channel: net, x and whether it comes from above
    let mut to_middle: BTreeMap<usize, Vec<(String, i64, bool)>> = BTreeMap::new();
    for (k, band) in bands.iter().enumerate() {
        for (side, t) in band.terminals.iter().map(|t| (side_of(k), t)).chain(band.away.iter().map(|t| (far_side_of(k), t))) {
            if place_of(side, &t.net).1 == Place::Middle {
                to_middle.entry(side.0).or_default().push((t.net.clone(), t.x, side.1 == Place::Above));
            }
        }
    }
    let mut rows: BTreeMap<Side, BTreeMap<String, usize>> = BTreeMap::new();
    for (side, s) in &spans {
        let mut packed = keep_apart(assign_rows(s, TRACK_GAP), plan.apart);
        if side.1 == Place::Middle {
            packed = clear_of_straps(packed, to_middle.get(&side.0).map_or(&[][..], |v| v.as_slice())).map_err(|e| anyhow!("{}: {e} in channel {}", plan.name, side.0))?;
        }
        rows.insert(*side, isolate(packed, plan.isolated));
    }
    // Where a pair kept apart would meet across two groups of a channel, the upper group
    // gets an empty row at its lower end (a group below, at its upper end)
    let mut spacers: BTreeMap<Side, i64> = BTreeMap::new();
    let used = |side: Side| rows.get(&side).map_or(0, |r| r.values().max().map_or(0, |m| *m as i64 + 1));
    let channels: BTreeSet<usize> = rows.keys().map(|(c, _)| *c).collect();
    for c in channels {
        let groups: Vec<Side> = [Place::Above, Place::Middle, Place::Below].into_iter().map(|p| (c, p)).filter(|side| used(*side) > 0).collect();
        for pair in groups.windows(2) {
            let (upper, lower) = (pair[0], pair[1]);
            // the row of each group that lies next to the other
            let edge_of_upper = if upper.1 == Place::Below { 0 } else { used(upper) as usize - 1 };
            let edge_of_lower = if lower.1 == Place::Below { used(lower) as usize - 1 } else { 0 };
            let on = |side: Side, row: usize| -> Vec<&String> { rows[&side].iter().filter(|(_, r)| **r == row).map(|(n, _)| n).collect() };
            let loud = |side: Side, row: usize| on(side, row).iter().any(|n| plan.isolated.contains(&n.as_str()));
            let meet = (loud(upper, edge_of_upper) || loud(lower, edge_of_lower)) && on(upper, edge_of_upper).iter().any(|p| on(lower, edge_of_lower).iter().any(|q| {
                let (sp, sq) = (spans[&upper][*p], spans[&lower][*q]);
                sp.0 < sq.1 && sq.0 < sp.1
            })) || plan.apart.iter().any(|(a, b)| {
                [(a, b), (b, a)].iter().any(|(p, q)| {
                    let (p, q) = (p.to_string(), q.to_string());
                    on(upper, edge_of_upper).contains(&&p) && on(lower, edge_of_lower).contains(&&q) && {
                        let (sp, sq) = (spans[&upper][&p], spans[&lower][&q]);
                        sp.0 < sq.1 && sq.0 < sp.1
                    }
                })
            });
            if meet {
                let side = if upper.1 == Place::Below { lower } else { upper };
                *spacers.entry(side).or_default() += 1;
            }
        }
    }
    let depth = |side: Side| used(side) + spacers.get(&side).copied().unwrap_or(0);
    if std::env::var("BAND_DEBUG").is_ok() {
        for (side, r) in &rows {
            let mut v: Vec<_> = r.iter().map(|(n, row)| (*row, n.clone(), spans[side][n])).collect();
            v.sort();
            for (row, n, (x0, x1)) in v {
                eprintln!("{side:?} row {row} {n} {} .. {} ({} um)", um(x0), um(x1), um(x1 - x0));
            }
        }
        eprintln!("columns {columns:?}");
    }

    // Bands and channels from the top down
    let mut cell = Cell::new(plan.name);
    let mut track_y: BTreeMap<(Side, String), i64> = BTreeMap::new();
    let mut strips: Vec<Strip> = Vec::new();
    let mut placed: Vec<(Drawn, Vec<usize>)> = Vec::new();
    let mut cursor = 0;
    let mut bands = bands.into_iter();
    for channel in 0..=faces.len() {
        let (above, between, below) = (depth((channel, Place::Above)), depth((channel, Place::Middle)), depth((channel, Place::Below)));
        if above + between + below > 0 {
            let top = cursor - CHANNEL_GAP;
            for (net, row) in rows.get(&(channel, Place::Above)).into_iter().flatten() {
                track_y.insert(((channel, Place::Above), net.clone()), top - HALF - *row as i64 * TRACK_PITCH);
            }
            let split = |a: i64, b: i64| if a > 0 && b > 0 { TRACK_GAP } else { 0 };
            let first = top - above * TRACK_PITCH - split(above, between + below);
            for (net, row) in rows.get(&(channel, Place::Middle)).into_iter().flatten() {
                track_y.insert(((channel, Place::Middle), net.clone()), first - HALF - *row as i64 * TRACK_PITCH);
            }
            let bottom = if between == 0 {
                top - (above + below) * TRACK_PITCH - split(above, below) + (TRACK_PITCH - STRAP_WIDTH)
            } else {
                first - (between + below) * TRACK_PITCH - split(between, below) + (TRACK_PITCH - STRAP_WIDTH)
            };
            for (net, row) in rows.get(&(channel, Place::Below)).into_iter().flatten() {
                track_y.insert(((channel, Place::Below), net.clone()), bottom + HALF + *row as i64 * TRACK_PITCH);
            }
            cursor = bottom - CHANNEL_GAP;
        }
        let Some(drawn) = bands.next() else { break };
        let face = faces[channel];
        let bbox = drawn.cell.bbox().expect("bands have shapes");
        let tied = !drawn.runs.is_empty();
        let strip = if tied { TIE_GAP + STRIP } else { 0 };
        let (near, far) = match face {
            Face::Down => (bbox.y0, bbox.y1 + strip),
            Face::Up => (bbox.y1, bbox.y0 - strip),
        };
        // A band that faces down below one that faces up shares its tie strip
        let shared = tied && channel > 0 && faces[channel - 1] == Face::Up && face == Face::Down && placed.last().is_some_and(|(_, mine): &(Drawn, Vec<usize>)| !mine.is_empty());
        let dy = match face {
            Face::Down if shared => strips.last().map_or(cursor, |s| s.y.1) - far,
            Face::Down => cursor - far,
            Face::Up => cursor - near,
        };
        let drawn = drawn.moved(move |r| r.shifted(0, dy));
        let strip_y = match face {
            Face::Down => (far + dy - STRIP, far + dy),
            Face::Up => (far + dy, far + dy + STRIP),
        };
        let alone = drawn.runs.len() == 1;
        let mut mine = Vec::new();
        for run in &drawn.runs {
            let x = (run.core.x0, run.core.x1);
            match strips.iter().position(|s| s.body == run.body && s.y == strip_y && s.x.0 <= x.1 && x.0 <= s.x.1) {
                Some(k) => {
                    let s = &mut strips[k];
                    s.x = (s.x.0.min(x.0), s.x.1.max(x.1));
                    s.to_ring &= alone;
                    mine.push(k);
                }
                None => {
                    strips.push(Strip { body: run.body.clone(), x, y: strip_y, to_ring: alone });
                    mine.push(strips.len() - 1);
                }
            }
        }
        cursor = match face {
            Face::Down => near + dy,
            Face::Up => far + dy,
        };
        placed.push((drawn, mine));
    }

    // Straps and tracks
    let mut tracks: BTreeMap<(Side, String), Rect> = BTreeMap::new();
    for (side, s) in &spans {
        for (net, &(x0, x1)) in s {
            let y = track_y[&(*side, net.clone())];
            let track = Rect::new(x0, y - HALF, x1, y + HALF);
            cell.add(METAL3, track);
            tracks.insert((*side, net.clone()), track);
        }
    }
    let mut vias: BTreeMap<(Side, String), Vec<i64>> = BTreeMap::new();
    for (k, (band, _)) in placed.iter().enumerate() {
        for (side, t) in band.terminals.iter().map(|t| (side_of(k), t)).chain(band.away.iter().map(|t| (far_side_of(k), t))) {
            let place = place_of(side, &t.net);
            let y = track_y[&(place, t.net.clone())];
            cell.add(METAL2, Rect::new(t.x - HALF, y.min(t.y) - HALF, t.x + HALF, y.max(t.y) + HALF));
            // Two straps of one net that meet a middle track from both sides close together
            // share one Via2, with their Metal2 bridged along the track
            let cuts = vias.entry((place, t.net.clone())).or_default();
            match cuts.iter().find(|&&x| (x - t.x).abs() < STRAP_WIDTH + pdk::METALN_SPACE) {
                Some(&x) => cell.add(METAL2, Rect::new(x.min(t.x) - HALF, y - HALF, x.max(t.x) + HALF, y + HALF)),
                None => {
                    via(&mut cell, VIA2, METAL2, METAL3, t.x, y);
                    cuts.push(t.x);
                }
            }
        }
    }
    for (net, &x) in &columns {
        let ys: Vec<i64> = track_y.iter().filter(|((_, n), _)| n == net).map(|(_, y)| *y).collect();
        let (y0, y1) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
        cell.add(METAL2, Rect::new(x - HALF, y0 - HALF, x + HALF, y1 + HALF));
        for y in ys {
            via(&mut cell, VIA2, METAL2, METAL3, x, y);
        }
    }

    // Body straps rise to their strip, and the wells
    for (band, mine) in &placed {
        for (run, &k) in band.runs.iter().zip(mine) {
            let strip = &strips[k];
            for &(x, y) in &run.body_straps {
                let (y0, y1) = if strip.y.0 > y { (y - HALF, strip.y.1) } else { (strip.y.0, y + HALF) };
                cell.add(METAL1, Rect::new(x - HALF, y0, x + HALF, y1));
            }
            if let Body::Well(_) = run.body {
                let bar = Rect::new(run.core.x0, strip.y.0, run.core.x1, strip.y.1);
                cell.add(NWELL, run.core.union(&bar).grown(pdk::NWELL_ENCLOSES_PACTIV_TGO));
            }
        }
        cell.extend(band.cell.clone());
    }

    // Ring, then the strips, those alone in their band out to the ring
    let mut extent = cell.bbox().expect("the cell has shapes");
    for s in &strips {
        extent = extent.union(&Rect::new(s.x.0, s.y.0, s.x.1, s.y.1).grown(STRIP_IMPLANT));
    }
    let inner = extent.grown(RING_MARGIN);
    for s in &strips {
        let x = if s.to_ring && s.body == Body::Substrate { (inner.x0, inner.x1) } else { s.x };
        draw_strip(&mut cell, s, x);
    }
    cell.extend(ring::tie_ring(inner, Tie::Substrate));

    // Instances' rings tied to the cell's ring on Metal1 at both sides, and their pins
    for (band, _) in &placed {
        for r in &band.ties {
            let bar = if r.centre().0 < inner.centre().0 { Rect::new(inner.x0, r.y0, r.x1, r.y1) } else { Rect::new(r.x0, r.y0, inner.x1, r.y1) };
            cell.add(METAL1, bar);
        }
        for (net, layer, r) in &band.pins {
            cell.add(*layer, *r);
            if plan.ports.contains(&net.as_str()) {
                cell.pin(*layer, *r, net);
            }
        }
    }

    // Metal4 over each run on a supply, from its stacks to its strip
    let mut straps: Vec<(String, Rect)> = Vec::new();
    for (band, mine) in &placed {
        for (run, &k) in band.runs.iter().zip(mine) {
            let within = |t: &&Terminal| run.core.x0 - HALF <= t.x && t.x <= run.core.x1 + HALF;
            let Some(supply) = run.body.supply() else {
                if let Some(t) = band.taps.iter().find(within) {
                    bail!("{}: {} at ({}, {}) um stands in a well on another net", plan.name, t.net, um(t.x), um(t.y));
                }
                continue;
            };
            let mut area = Rect::new(run.core.x0, strips[k].y.0, run.core.x1, strips[k].y.1);
            for t in band.taps.iter().filter(within) {
                if t.net != supply {
                    bail!("{}: {} at ({}, {}) um stands over {supply}", plan.name, t.net, um(t.x), um(t.y));
                }
                area = area.union(&Rect::centred(t.x, t.y, STRAP_WIDTH, STRAP_WIDTH));
            }
            cell.add(METAL4, area);
            straps.push((supply.to_string(), area));
        }
    }

    // Straps of one supply joined by Metal4 bars where they share an x range
    for supply in [VDD, VSS] {
        let mut mine: Vec<Rect> = straps.iter().filter(|(net, _)| net == supply).map(|(_, r)| *r).collect();
        mine.sort_by_key(|r| std::cmp::Reverse(r.y1));
        for pair in mine.windows(2) {
            let (upper, lower) = (pair[0], pair[1]);
            if upper.touches(&lower) {
                continue;
            }
            let (x0, x1) = (upper.x0.max(lower.x0), upper.x1.min(lower.x1));
            if x1 - x0 < CONNECTOR_MIN {
                bail!("{}: the {supply} straps at y {} um and {} um share less than {} um in x to be joined", plan.name, um(upper.y0), um(lower.y1), um(CONNECTOR_MIN));
            }
            let bar = Rect::new(x1 - CONNECTOR.min(x1 - x0), lower.y1 - HALF, x1, upper.y0 + HALF);
            if let Some((net, _)) = straps.iter().find(|(net, r)| net != supply && r.intersection(&bar).is_some()) {
                bail!("{}: the {supply} bar at x {} um would cross the {net} strap", plan.name, um(bar.x0));
            }
            cell.add(METAL4, bar);
        }
    }

    // Thick oxide over it all
    let outer = inner.grown(ring::WIDTH);
    cell.add(THICKGATEOX, outer.grown(crate::layout::OXIDE_MARGIN));

    // Pins and labels
    for port in plan.ports {
        match *port {
            VDD => {
                let (_, strap) = straps.iter().find(|(net, _)| net == VDD).ok_or_else(|| anyhow!("{}: no vdd strap to pin", plan.name))?;
                cell.pin(METAL4, *strap, VDD);
            }
            VSS => {
                let side = ring::sides(inner, ring::WIDTH)[0];
                let cx = pdk::on_grid(side.centre().0);
                cell.pin(METAL1, Rect::new(cx - 1000, side.y0, cx + 1000, side.y1), VSS);
            }
            net if placed.iter().any(|(band, _)| band.pins.iter().any(|(n, _, _)| n == net)) => {}
            net => {
                let track = tracks.iter().find(|((_, n), _)| n == net).map(|(_, r)| *r).ok_or_else(|| anyhow!("port {net} of {} reaches no device", plan.name))?;
                cell.pin(METAL3, track, net);
            }
        }
    }
    for net in plan.labels {
        let track = tracks.iter().find(|((_, n), _)| n == net).map(|(_, r)| *r).ok_or_else(|| anyhow!("net {net} of {} reaches no device", plan.name))?;
        let (x, y) = track.centre();
        cell.labels.push(crate::layout::Label { layer: pdk::text_layer(METAL3), text: net.to_string(), x, y });
    }
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::size::circuit::{Cell as Owner, Geometry, Role};

    fn device(name: &str, pmos: bool, nets: [&str; 4], fingers: u32, w: f64, l: f64) -> Mosfet {
        Mosfet {
            name: name.to_string(),
            cell: Owner::Iref,
            role: Role::Active,
            model: if pmos { pdk::HV_PMOS } else { pdk::HV_NMOS },
            drain: nets[0].to_string(),
            gate: nets[1].to_string(),
            source: nets[2].to_string(),
            bulk: nets[3].to_string(),
            geometry: Geometry::new(pmos, fingers, w, l),
        }
    }

    #[test]
    fn tracks_share_a_row_only_with_room_between() {
        let spans: BTreeMap<String, (i64, i64)> = [("a", (0, 1000)), ("b", (1300, 2000)), ("c", (500, 1500)), ("d", (1200, 3000))].iter().map(|(n, s)| (n.to_string(), *s)).collect();
        let rows = assign_rows(&spans, 300);
        assert_eq!(rows["a"], 0);
        assert_eq!(rows["b"], 0);
        assert_eq!(rows["c"], 1);
        assert_eq!(rows["d"], 2);
    }

    #[test]
    fn rows_with_dummies_need_even_fingers() {
        let odd = device("MA", false, ["d", "g", "s", VSS], 3, 5e-6, 2e-6);
        assert!(draw_mos(&odd, 3, true).unwrap_err().to_string().contains("not 3"));
        let floating = device("MC", false, ["d", "g", "s", "x"], 2, 5e-6, 1e-6);
        assert!(draw_mos(&floating, 2, false).unwrap_err().to_string().contains("NMOS body on x"));
    }

    // Over a short gate each dummy's head pad runs on to the source strap beside it
    #[test]
    fn short_dummies_join_both_source_straps() {
        let long = device("MB", false, ["d", "g", VSS, VSS], 2, 5e-6, 1e-6);
        let short = device("MB", false, ["d", "g", VSS, VSS], 2, 5e-6, 0.45e-6);
        let bars = |d: &Mosfet| draw_mos(d, 2, true).unwrap().cell.on(METAL1).filter(|r| r.y1 > 5000).count();
        assert_eq!(bars(&short), bars(&long) + 4);
    }

    #[test]
    fn shared_rows_take_each_drain_from_its_own_segment() {
        let outer = device("M7", false, ["out", "x", VSS, VSS], 4, 3e-6, 0.6e-6);
        let inner = device("M9", false, ["d9", "x", VSS, VSS], 2, 3e-6, 0.6e-6);
        let drawn = draw_row(&[(&outer, 2), (&inner, 2), (&outer, 2)], true).unwrap();
        let nets: Vec<&str> = drawn.terminals.iter().map(|t| t.net.as_str()).collect();
        assert_eq!(nets, vec!["x", "out", "d9", "out"]);
        // sources: four inside and the two outer diffusions under the dummies
        assert_eq!(drawn.taps.len(), 6);

        let odd = device("M9", false, ["d9", "x", VSS, VSS], 1, 3e-6, 0.6e-6);
        assert!(draw_row(&[(&outer, 2), (&odd, 1), (&outer, 2)], true).unwrap_err().to_string().contains("M9: 1 fingers"));
        let other_gate = device("M9", false, ["d9", "y", VSS, VSS], 2, 3e-6, 0.6e-6);
        assert!(draw_row(&[(&outer, 2), (&other_gate, 2)], true).unwrap_err().to_string().contains("cannot share a row"));
        let other_finger = device("M9", false, ["d9", "x", VSS, VSS], 2, 3.5e-6, 0.6e-6);
        assert!(draw_row(&[(&outer, 2), (&other_finger, 2)], true).is_err());
    }

    #[test]
    fn pairs_kept_apart_take_the_outer_rows() {
        let rows: BTreeMap<String, usize> = [("xa", 1), ("q", 0), ("xb", 2)].iter().map(|(n, r)| (n.to_string(), *r)).collect();
        let moved = keep_apart(rows, &[("xa", "xb")]);
        assert_eq!((moved["xa"], moved["q"], moved["xb"]), (0, 1, 2));
        // two alone on a side stand a row apart, in either order
        for (a, b) in [(0, 1), (1, 0)] {
            let rows: BTreeMap<String, usize> = [("xa", a), ("xb", b)].iter().map(|(n, r)| (n.to_string(), *r)).collect();
            let moved = keep_apart(rows, &[("xa", "xb")]);
            assert_eq!((moved["xa"], moved["xb"]), (0, 2));
        }
        let alone: BTreeMap<String, usize> = [("q", 0), ("xb", 1)].iter().map(|(n, r)| (n.to_string(), *r)).collect();
        assert_eq!(keep_apart(alone, &[("xa", "xb")])["xb"], 0);
    }

    #[test]
    fn isolated_rows_keep_an_empty_row_either_side() {
        let rows: BTreeMap<String, usize> = [("a", 0), ("x", 1), ("b", 2), ("c", 3)].iter().map(|(n, r)| (n.to_string(), *r)).collect();
        let moved = isolate(rows, &["x"]);
        assert_eq!((moved["a"], moved["x"], moved["b"], moved["c"]), (0, 2, 4, 5));
    }

    #[test]
    fn middle_rows_order_crossing_straps() {
        // a strap from above to b's track lies on one from below to a's, so b must be higher
        let rows: BTreeMap<String, usize> = [("a", 0), ("b", 1)].iter().map(|(n, r)| (n.to_string(), *r)).collect();
        let straps = vec![("b".to_string(), 1000, true), ("a".to_string(), 1100, false), ("a".to_string(), 5000, true), ("b".to_string(), 9000, false)];
        let moved = clear_of_straps(rows.clone(), &straps).unwrap();
        assert_eq!((moved["b"], moved["a"]), (0, 1));
        // apart by a strap's width and space, they keep their order
        let clear = vec![("b".to_string(), 1000, true), ("a".to_string(), 1000 + STRAP_WIDTH + pdk::METALN_SPACE, false)];
        assert_eq!(clear_of_straps(rows.clone(), &clear).unwrap()["a"], 0);
        // crossing both ways has no order
        let mut both = straps.clone();
        both.push(("a".to_string(), 7000, true));
        both.push(("b".to_string(), 7100, false));
        assert!(clear_of_straps(rows, &both).unwrap_err().to_string().contains("every order"));
    }

    #[test]
    fn dummies_are_shorted_to_the_source_and_supplies_take_stacks() {
        let pair = device("MN", false, ["d", "g", VSS, VSS], 4, 5e-6, 2e-6);
        let drawn = draw_mos(&pair, 4, true).unwrap();
        // two drains and the gate reach tracks; three sources and both outer diffusions take stacks
        let nets: Vec<&str> = drawn.terminals.iter().map(|t| t.net.as_str()).collect();
        assert_eq!(nets, vec!["g", "d", "d"]);
        assert_eq!(drawn.taps.len(), 5);
        assert_eq!(drawn.cell.on(GATPOLY).filter(|r| r.y1 > 5000 + pdk::GAT_ENDCAP).count(), 2);
    }

    #[test]
    fn two_bands_share_a_channel_and_every_net_has_its_track() {
        let p = device("MP", true, ["x", "g", VDD, VDD], 2, 4e-6, 1e-6);
        let n = device("MN", false, ["x", "g", VSS, VSS], 1, 2e-6, 1e-6);
        let m = device("MM", false, ["y", "x", VSS, VSS], 1, 2e-6, 1e-6);
        let plan = Plan {
            name: "test",
            bands: vec![
                Band { face: Face::Down, parts: vec![Part::Mos { device: &n, fingers: 1, dummies: false }, Part::Mos { device: &p, fingers: 2, dummies: false }] },
                Band { face: Face::Up, parts: vec![Part::Mos { device: &m, fingers: 1, dummies: false }] },
            ],
            ports: &[VDD, VSS, "x", "y"],
            labels: &["g"],
            right: &[],
            apart: &[],
            isolated: &[],
            centred: false,
            merged: false,
        };
        let cell = draw(&plan).unwrap();
        for net in ["vdd", "vss", "x", "y", "g"] {
            assert!(cell.labels.iter().any(|l| l.text == net), "{net}");
        }
        // x is used from above and below, so it has a Metal2 column joining two tracks
        assert_eq!(cell.on(METAL3).filter(|r| r.height() == STRAP_WIDTH && r.width() > STRAP_WIDTH).count(), 4);
        assert!(cell.on(METAL4).count() >= 2);
        assert!(cell.shapes.iter().all(|(_, r)| [r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % pdk::GRID == 0)));
    }
}
