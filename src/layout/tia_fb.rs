//! The feedback network `tia_fb`: R1 and Rf of both halves as one row of rppd pieces of one
//! width, with a dummy piece at each end, and the trim switches of half a to the left of the
//! row and those of half b to the right. Half a's nets run on Metal3 tracks in a channel
//! above the row and half b's in a channel below it. Each terminal rises or falls to its
//! track on a Metal2 strap, and the pieces of the fixed part alternate between the
//! channels along their chain. A trim piece sits against its half's channel, and the head
//! that faces away reaches it on a strap in the gap beside the piece. p+ bars between the
//! switches and the row tie the substrate and the dummies to the ring around the cell.

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{anyhow, bail, Result};

use crate::geom::Rect;
use crate::layout::band::{self, COLUMN_PITCH, TRACK_GAP, TRACK_MIN, TRACK_PITCH};
use crate::layout::mos::{self, Row, STRAP_WIDTH};
use crate::layout::rppd::{Piece, Rppd};
use crate::geom::Layer;
use crate::layout::ring::{self, Tie};
use crate::layout::{via, Cell};
use crate::netlist::FB_PORTS;
use crate::pdk::{self, ACTIV, CONT, METAL1, METAL2, METAL3, PSD, THICKGATEOX, VIA1, VIA2};
use crate::size::circuit::{Cell as Owner, Circuit, Mosfet, Resistor};

pub const CELL: &str = "tia_fb";

// A head reaches its track through two cuts side by side at each via, four of Via1, which
// takes the series resistance of a chain's joints from 46 to about 23 ohm
const CUT_PITCH: i64 = pdk::VIA_SIZE + 220; // V1.b, Vn.b
const WIDE_STRAP: i64 = CUT_PITCH + STRAP_WIDTH;
/// Poly of neighbouring pieces in the row. The gap strap's landing then keeps M1.b to the
/// pad of a neighbour of equal length, and every wide strap keeps Mn.e to the next.
const ROW_SPACE: i64 = 1100;
const _: () = assert!(ROW_SPACE >= crate::layout::rppd::PIECE_SPACE);

// Channels, with the tracks and columns of the band-and-track scheme
const CHANNEL_GAP: i64 = 400;

// Switches and columns
/// From a row's active edge to the next row's gate bar, which keeps the gate strap Mn.b
/// from the last diffusion's landing
const SWITCH_SPACE: i64 = 500;
const COLUMN_TO_BAR: i64 = 400;

// Tie bars: n+ active this far from their pSD, which keeps EXTB.c to the dummy's EXTBlock
const TIE_TO_SWITCH: i64 = 600;
const TIE_IMPLANT: i64 = 100;

const RING_MARGIN: i64 = 700;

/// Channel above (half a) or below (half b) the row
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Side {
    Above,
    Below,
}

impl Side {
    fn of_half(name: &str) -> Result<Side> {
        match name.chars().last() {
            Some('a') => Ok(Side::Above),
            Some('b') => Ok(Side::Below),
            _ => bail!("{name} names no half"),
        }
    }
}

/// A Metal2 strap from a point in the row to the track of its net
struct Strap {
    net: String,
    x: i64,
    y: i64,
    side: Side,
    width: i64,
    /// width of the landing on the track, which holds two Via2 cuts where it is WIDE_STRAP
    landing: i64,
}

/// Cuts of `layer` in a grid of `columns` by `rows` centred on a point, with their metals
fn cuts(cell: &mut Cell, layer: Layer, below: Layer, above: Layer, (x, y): (i64, i64), columns: i64, rows: i64) {
    for i in 0..columns {
        for j in 0..rows {
            let cx = x + (2 * i - (columns - 1)) * CUT_PITCH / 2;
            let cy = y + (2 * j - (rows - 1)) * CUT_PITCH / 2;
            via(cell, layer, below, above, cx, cy);
        }
    }
}

fn nm(metres: f64) -> i64 {
    (metres * 1e9).round() as i64
}

fn shift(dx: i64, dy: i64) -> impl Fn(Rect) -> Rect {
    move |r: Rect| r.shifted(dx, dy)
}

fn turned(r: Rect) -> Rect {
    Rect::new(-r.x1, -r.y1, -r.x0, -r.y0)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    Dummy,
    Trim(Side),
    Fixed,
}

/// One piece of the row as drawn: the net of each head, and which head reaches its channel
/// through the gap to the piece's right
struct Placed {
    piece: Piece,
    kind: Kind,
    nets: [Option<String>; 2],
    gap: Option<usize>,
}

impl Placed {
    fn moved(self, dx: i64, dy: i64) -> Placed {
        let piece = Piece {
            cell: self.piece.cell.transformed(shift(dx, dy)),
            heads: self.piece.heads.map(|h| h.shifted(dx, dy)),
            poly: self.piece.poly.shifted(dx, dy),
        };
        Placed { piece, ..self }
    }

    /// Which side each head faces, by its place against the poly's middle
    fn head_side(&self, head: usize) -> Side {
        let (_, centre) = self.piece.poly.centre();
        if self.piece.heads[head].centre().1 > centre {
            Side::Above
        } else {
            Side::Below
        }
    }
}

fn flipped(piece: Piece) -> Piece {
    Piece { cell: piece.cell.transformed(|r| r.mirrored_y()), heads: piece.heads.map(|h| h.mirrored_y()), poly: piece.poly.mirrored_y() }
}

fn draw_piece(resistor: &Resistor) -> Result<Piece> {
    Rppd { w: nm(resistor.w), l: nm(resistor.l), bends: resistor.bends }.draw().map_err(|e| anyhow!("{}: {e}", resistor.name))
}

/// A trim piece against its half's channel: the head on that side reaches it directly and
/// the other through the gap
fn place_trim(resistor: &Resistor, side: Side) -> Result<Placed> {
    let piece = draw_piece(resistor)?;
    let nets = [Some(resistor.plus.clone()), Some(resistor.minus.clone())];
    let mut placed = Placed { piece, kind: Kind::Trim(side), nets, gap: None };
    if resistor.bends % 2 == 1 {
        if side == Side::Above {
            placed.piece = flipped(placed.piece);
        }
        return Ok(placed);
    }
    let far = (0..2).find(|&h| placed.head_side(h) != side).expect("a straight piece has a head on each side");
    placed.gap = Some(far);
    Ok(placed)
}

/// A piece of a fixed part, one of whose nets already has its channel: that head faces the
/// channel, and the other net takes the channel that its head faces
fn place_fixed(resistor: &Resistor, sides: &mut BTreeMap<String, Side>) -> Result<Option<Placed>> {
    let (known, other) = match (sides.get(&resistor.plus), sides.get(&resistor.minus)) {
        (Some(_), None) => (&resistor.plus, &resistor.minus),
        (None, Some(_)) => (&resistor.minus, &resistor.plus),
        (Some(_), Some(_)) => bail!("{} joins two nets that already have their channels", resistor.name),
        (None, None) => return Ok(None),
    };
    let side = sides[known];
    let mut piece = draw_piece(resistor)?;
    let folded = resistor.bends % 2 == 1;
    // a folded piece has both heads on one side, a straight one its first head below
    let first_side = if folded || piece.heads[0].centre().1 < piece.poly.centre().1 { Side::Below } else { Side::Above };
    if first_side != side {
        piece = flipped(piece);
    }
    let nets = [Some(known.clone()), Some(other.clone())];
    let placed = Placed { piece, kind: Kind::Fixed, nets, gap: None };
    let other_side = placed.head_side(1);
    sides.insert(other.clone(), other_side);
    Ok(Some(placed))
}

/// A dummy of the fixed part's size, both heads on vss
fn place_dummy(like: &Resistor) -> Result<Placed> {
    Ok(Placed { piece: draw_piece(like)?, kind: Kind::Dummy, nets: [None, None], gap: None })
}

/// A trim switch drawn with its active area at x from 0 and y from 0 to its finger width,
/// its gate bar below, and the straps of its terminals rising from the top of the
/// diffusion straps and of its gate from the bar's contact
struct Switch {
    cell: Cell,
    width: i64,
    finger: i64,
    /// net, place and width of the landing on the track
    straps: Vec<(String, i64, i64, i64)>,
}

fn draw_switch(device: &Mosfet) -> Result<Switch> {
    let g = &device.geometry;
    let (finger, l) = (nm(g.finger_width), nm(g.l));
    if l < pdk::HV_NMOS_L_MIN || finger < nm(crate::size::circuit::WIDTH_MIN) {
        bail!("{} of {} nm by {} nm is below the least size of {}", device.name, finger, l, pdk::HV_NMOS);
    }
    let row = Row { gates: g.fingers as usize, w: finger, l }.draw();
    let mut cell = row.cell.clone();
    let mut straps = Vec::new();
    // up to three Via1 cuts down the top of each diffusion's strap
    let top = row.contact_y.1 + pdk::METAL_ENDCAP - STRAP_WIDTH / 2;
    let length = row.contact_y.1 - row.contact_y.0 + 2 * pdk::METAL_ENDCAP;
    let stacked = ((length - STRAP_WIDTH) / CUT_PITCH + 1).clamp(1, 3);
    for (k, &x) in row.diffusion_x.iter().enumerate() {
        let net = if k % 2 == 0 { &device.drain } else { &device.source };
        cuts(&mut cell, VIA1, METAL1, METAL2, (x, top - (stacked - 1) * CUT_PITCH / 2), 1, stacked);
        straps.push((net.clone(), x, top - (stacked - 1) * CUT_PITCH, WIDE_STRAP));
    }
    let (bar, pad) = mos::gate_bar(&row);
    cell.extend(bar);
    let (gx, gy) = pad.centre();
    via(&mut cell, VIA1, METAL1, METAL2, gx, gy);
    straps.push((device.gate.clone(), gx, gy, STRAP_WIDTH));
    Ok(Switch { cell, width: row.activ.x1, finger, straps })
}

/// A vertical p+ tie from the bottom to the top of the ring, with contacts all the way
fn tie_bar(cell: &mut Cell, x0: i64, inner: Rect) {
    let bar = Rect::new(x0, inner.y0, x0 + ring::WIDTH, inner.y1);
    cell.add(ACTIV, bar);
    cell.add(METAL1, bar);
    cell.add(PSD, bar.grown(TIE_IMPLANT));
    let (cx, _) = bar.centre();
    for (y0, y1) in mos::contact_column(inner.y0 + ring::WIDTH, inner.y1 - ring::WIDTH) {
        cell.add(CONT, Rect::new(cx - pdk::CONT_SIZE / 2, y0, cx + pdk::CONT_SIZE / 2, y1));
    }
}

/// The nets of the switches, resistors and ports of `tia_fb`, checked against each other
fn parts(circuit: &Circuit) -> Result<(Vec<Resistor>, Vec<Mosfet>)> {
    let resistors: Vec<Resistor> = circuit.resistors().into_iter().filter(|r| r.cell == Owner::TiaFb).collect();
    let switches: Vec<Mosfet> = circuit.devices().into_iter().filter(|d| d.cell == Owner::TiaFb).collect();
    if resistors.is_empty() {
        bail!("the design holds no piece of {CELL}");
    }
    let mut nets = BTreeSet::new();
    for r in &resistors {
        nets.extend([r.plus.as_str(), r.minus.as_str()]);
    }
    for d in &switches {
        nets.extend([d.drain.as_str(), d.gate.as_str(), d.source.as_str()]);
    }
    if let Some(port) = FB_PORTS.iter().find(|p| **p != "vss" && !nets.contains(**p)) {
        bail!("port {port} of {CELL} reaches no device of the design");
    }
    Ok((resistors, switches))
}

pub fn draw(circuit: &Circuit) -> Result<Cell> {
    let (resistors, switches) = parts(circuit)?;
    let trimmed: BTreeSet<usize> = circuit.segments.iter().enumerate().filter(|(_, s)| s.switch.is_some()).map(|(bit, _)| bit).collect();
    let chain_of = |r: &Resistor| r.chain.clone().unwrap_or_default();

    // Channels of the nets that the switches fix
    let mut sides: BTreeMap<String, Side> = BTreeMap::new();
    for d in &switches {
        let side = Side::of_half(&d.name)?;
        for net in [&d.drain, &d.source] {
            if sides.insert(net.clone(), side).is_some_and(|s| s != side) {
                bail!("net {net} joins switches of both halves");
            }
        }
    }

    // Trim pieces: R1's bits rising, then Rf's falling, for half a; the mirror for half b
    let trims = |half: &str| -> Vec<&Resistor> {
        let pick = |chain: String, bit: usize| resistors.iter().filter(move |r| chain_of(r) == chain && r.segment == Some(bit));
        let bits: Vec<usize> = trimmed.iter().copied().collect();
        let mut list: Vec<&Resistor> = Vec::new();
        let (first, second) = if half == "a" { ("r1", "rf") } else { ("rf", "r1") };
        for &bit in &bits {
            list.extend(pick(format!("{first}{half}"), bit));
        }
        for &bit in bits.iter().rev() {
            list.extend(pick(format!("{second}{half}"), bit));
        }
        list
    };
    let fixed_of = |chain: &str| -> Vec<&Resistor> { resistors.iter().filter(|r| chain_of(r) == chain && !trimmed.contains(&r.segment.unwrap_or(usize::MAX))).collect() };

    let mut row: Vec<Placed> = Vec::new();
    let like = *fixed_of("r1a").first().ok_or_else(|| anyhow!("R1 of half a has no fixed part"))?;
    row.push(place_dummy(like)?);
    for r in trims("a") {
        sides.insert(r.plus.clone(), Side::Above);
        sides.insert(r.minus.clone(), Side::Above);
        row.push(place_trim(r, Side::Above)?);
    }

    // Fixed parts interleaved A B C D D C B A, each piece facing the channel of a net that
    // is already known, walking each chain away from its trim segments
    let chains = ["r1a", "rfa", "rfb", "r1b"];
    let fixed: Vec<Vec<&Resistor>> = chains.iter().map(|c| fixed_of(c)).collect();
    let count = fixed[0].len();
    if fixed.iter().any(|f| f.len() != count) {
        bail!("the four chains have fixed parts of different piece counts");
    }
    let mut placed: BTreeMap<String, Placed> = BTreeMap::new();
    let mut left: Vec<&Resistor> = fixed.iter().flatten().copied().collect();
    while !left.is_empty() {
        let before = left.len();
        let mut rest = Vec::new();
        for r in left {
            match place_fixed(r, &mut sides)? {
                Some(p) => {
                    placed.insert(r.name.clone(), p);
                }
                None => rest.push(r),
            }
        }
        if rest.len() == before {
            bail!("{} joins no net that reaches a switch", rest[0].name);
        }
        left = rest;
    }
    for k in 0..count {
        let order: Vec<usize> = if k % 2 == 0 { vec![0, 1, 2, 3] } else { vec![3, 2, 1, 0] };
        for c in order {
            row.push(placed.remove(&fixed[c][k].name).expect("every fixed piece is placed"));
        }
    }
    for r in trims("b") {
        sides.insert(r.plus.clone(), Side::Below);
        sides.insert(r.minus.clone(), Side::Below);
        row.push(place_trim(r, Side::Below)?);
    }
    row.push(place_dummy(like)?);

    // Rows of switches, in the same order as their trim segments
    let ordered = |half: &str| -> Result<Vec<&Mosfet>> {
        let mut list: Vec<&Mosfet> = Vec::new();
        for r in trims(half) {
            let chain = chain_of(r);
            let name = format!("MT{}{}{half}", &chain[1..2], r.segment.unwrap_or_default());
            let device = switches.iter().find(|d| d.name == name).ok_or_else(|| anyhow!("trim piece {} has no switch {name}", r.name))?;
            if !list.iter().any(|d| d.name == name) {
                list.push(device);
            }
        }
        Ok(list)
    };
    let group_a: Vec<Switch> = ordered("a")?.into_iter().map(draw_switch).collect::<Result<_>>()?;
    let group_b: Vec<Switch> = ordered("b")?.into_iter().map(draw_switch).collect::<Result<_>>()?;
    if group_a.len() + group_b.len() != switches.len() {
        bail!("{} of the {} trim switches sit beside no trim piece", switches.len() - group_a.len() - group_b.len(), switches.len());
    }

    // Heights: the band holds the tallest switch or piece
    let switch_height = group_a.iter().chain(&group_b).map(|s| s.finger + pdk::GAT_ENDCAP - s.cell.bbox().map_or(0, |b| b.y0)).max().unwrap_or(0);
    let array_height = row.iter().map(|p| p.piece.poly.height()).max().unwrap_or(0);
    let band = pdk::on_grid(switch_height.max(array_height) + pdk::GRID);

    let mut cell = Cell::new(CELL);
    let mut straps: Vec<Strap> = Vec::new();
    let gate_nets: BTreeSet<String> = switches.iter().map(|d| d.gate.clone()).collect();

    // Trim columns, then half a's switches from left to right
    let columns: Vec<(String, i64)> = gate_nets.iter().enumerate().map(|(k, net)| (net.clone(), k as i64 * COLUMN_PITCH)).collect();
    let mut cursor = columns.last().map_or(0, |c| c.1) + COLUMN_TO_BAR - mos::GATE_BAR_REACH;
    for s in &group_a {
        let dy = band - pdk::GAT_ENDCAP - s.finger;
        cell.extend(s.cell.transformed(shift(cursor, dy)));
        for (net, x, y, landing) in &s.straps {
            straps.push(Strap { net: net.clone(), x: x + cursor, y: y + dy, side: Side::Above, width: STRAP_WIDTH, landing: *landing });
        }
        cursor += s.width + SWITCH_SPACE - mos::GATE_BAR_REACH;
    }
    let tie_a = cursor + mos::GATE_BAR_REACH - SWITCH_SPACE + TIE_TO_SWITCH;

    // The row of pieces, each placed against the band's middle or its half's edge
    let mut x = tie_a + ring::WIDTH + TIE_IMPLANT + pdk::EXTB_TO_PSD + pdk::SAL_ENCLOSES_POLY;
    let middle = band / 2;
    let last = row.len() - 1;
    let mut drawn = Vec::new();
    for p in row {
        let poly = p.piece.poly;
        let y0 = match p.kind {
            Kind::Trim(Side::Above) => (middle + array_height / 2) - poly.height(),
            Kind::Trim(Side::Below) => middle - array_height / 2,
            Kind::Fixed | Kind::Dummy => middle - poly.height() / 2,
        };
        let p = p.moved(x - poly.x0, pdk::on_grid(y0) - poly.y0);
        x = p.piece.poly.x1 + ROW_SPACE;
        drawn.push(p);
    }
    for p in &drawn {
        cell.extend(p.piece.cell.clone());
        for head in 0..2 {
            let Some(net) = &p.nets[head] else { continue };
            let pad = p.piece.heads[head];
            let side = sides[net];
            let sx = if p.gap == Some(head) { p.piece.poly.x1 + ROW_SPACE / 2 } else { pad.centre().0 };
            // the landing runs from the pad towards the channel: outwards from a head that
            // faces it, and up the gap beside the body from one that does not
            let (y0, y1) = match side {
                Side::Above => (pad.y0, pad.y0 + WIDE_STRAP),
                Side::Below => (pad.y1 - WIDE_STRAP, pad.y1),
            };
            let landing = Rect::new(sx - WIDE_STRAP / 2, y0, sx + WIDE_STRAP / 2, y1);
            cell.add(METAL1, landing);
            cell.add(METAL2, landing);
            cell.add(METAL1, Rect::new(pad.x0.min(landing.x0), pad.y0, pad.x1.max(landing.x1), pad.y1));
            cuts(&mut cell, VIA1, METAL1, METAL2, landing.centre(), 2, 2);
            straps.push(Strap { net: net.clone(), x: sx, y: landing.centre().1, side, width: WIDE_STRAP, landing: WIDE_STRAP });
        }
    }
    let dummies = [&drawn[0], &drawn[last]];
    let array_right = drawn[last].piece.poly.x1 + pdk::SAL_ENCLOSES_POLY;

    // Half b's switches, turned half a round so that they face the channel below
    let tie_b = array_right + pdk::EXTB_TO_PSD + TIE_IMPLANT;
    let mut cursor = tie_b + ring::WIDTH + TIE_TO_SWITCH;
    for s in group_b.iter().rev() {
        let dx = cursor + s.width;
        let dy = pdk::GAT_ENDCAP + s.finger;
        cell.extend(s.cell.transformed(turned).transformed(shift(dx, dy)));
        for (net, x, y, landing) in &s.straps {
            straps.push(Strap { net: net.clone(), x: dx - x, y: dy - y, side: Side::Below, width: STRAP_WIDTH, landing: *landing });
        }
        cursor += s.width + SWITCH_SPACE - mos::GATE_BAR_REACH;
    }

    // Columns reach both channels
    for (net, x) in &columns {
        let y = pdk::on_grid(band / 2);
        straps.push(Strap { net: net.clone(), x: *x, y, side: Side::Above, width: STRAP_WIDTH, landing: STRAP_WIDTH });
        straps.push(Strap { net: net.clone(), x: *x, y, side: Side::Below, width: STRAP_WIDTH, landing: STRAP_WIDTH });
    }

    // Tracks
    let mut tracks: BTreeMap<(Side, String), Rect> = BTreeMap::new();
    for side in [Side::Above, Side::Below] {
        let mut spans: BTreeMap<String, (i64, i64)> = BTreeMap::new();
        for s in straps.iter().filter(|s| s.side == side) {
            let (x0, x1) = (s.x - s.landing / 2, s.x + s.landing / 2);
            let span = spans.entry(s.net.clone()).or_insert((x0, x1));
            *span = (span.0.min(x0), span.1.max(x1));
        }
        for span in spans.values_mut() {
            let short = TRACK_MIN - (span.1 - span.0);
            if short > 0 {
                span.1 += pdk::on_grid(short + pdk::GRID);
            }
        }
        let rows = band::assign_rows(&spans, TRACK_GAP);
        for (net, row) in &rows {
            let y = match side {
                Side::Above => band + CHANNEL_GAP + STRAP_WIDTH / 2 + *row as i64 * TRACK_PITCH,
                Side::Below => -CHANNEL_GAP - STRAP_WIDTH / 2 - *row as i64 * TRACK_PITCH,
            };
            let (x0, x1) = spans[net];
            let track = Rect::new(x0, y - STRAP_WIDTH / 2, x1, y + STRAP_WIDTH / 2);
            cell.add(METAL3, track);
            tracks.insert((side, net.clone()), track);
        }
    }
    for s in &straps {
        let track = tracks[&(s.side, s.net.clone())];
        let (_, ty) = track.centre();
        let half = s.width / 2;
        let strap = Rect::new(s.x - half, s.y.min(ty) - STRAP_WIDTH / 2, s.x + half, s.y.max(ty) + STRAP_WIDTH / 2);
        cell.add(METAL2, strap);
        if s.landing == WIDE_STRAP {
            cuts(&mut cell, VIA2, METAL2, METAL3, (s.x, ty), 2, 1);
            cell.add(METAL2, Rect::new(s.x - WIDE_STRAP / 2, ty - STRAP_WIDTH / 2, s.x + WIDE_STRAP / 2, ty + STRAP_WIDTH / 2));
        } else {
            via(&mut cell, VIA2, METAL2, METAL3, s.x, ty);
        }
    }

    // Ring, tie bars and the dummies' heads on them
    let inner = cell.bbox().expect("the cell has shapes").grown(RING_MARGIN);
    cell.extend(ring::tie_ring(inner, Tie::Substrate));
    tie_bar(&mut cell, tie_a, inner);
    tie_bar(&mut cell, tie_b, inner);
    for (dummy, bar) in dummies.iter().zip([tie_a, tie_b]) {
        for pad in dummy.piece.heads {
            cell.add(METAL1, Rect::new(pad.x0.min(bar), pad.y0, pad.x1.max(bar + ring::WIDTH), pad.y1));
        }
    }
    let outer = inner.grown(ring::WIDTH);
    cell.add(THICKGATEOX, outer.grown(crate::layout::OXIDE_MARGIN));

    // Ports
    for ((side, net), track) in &tracks {
        if FB_PORTS.contains(&net.as_str()) && !gate_nets.contains(net) && *side == sides.get(net).copied().unwrap_or(*side) {
            cell.pin(METAL3, *track, net);
        }
    }
    for (net, x) in &columns {
        cell.pin(METAL2, Rect::new(x - STRAP_WIDTH / 2, 0, x + STRAP_WIDTH / 2, band), net);
    }
    let bottom = ring::sides(inner, ring::WIDTH)[0];
    let cx = pdk::on_grid(bottom.centre().0);
    cell.pin(METAL1, Rect::new(cx - 1000, bottom.y0, cx + 1000, bottom.y1), "vss");
    Ok(cell)
}
