//! The front end `tia`: `iref` turned over and placed on top of `tia_core`, flush with its
//! right side, so that the PMOS bands of the two cells face each other across a narrow gap.
//! Each bias line drops on Metal5 from its track in iref to its track in tia_core, with a
//! jog on Metal3 in the gap where the two tracks share no x. The feedback pins are joined
//! to the outputs on Metal4, vdd by a Metal4 bar and vss by Metal1 bars between the two
//! rings, and every port is pinned again in this cell. The cell is then moved so that its
//! box starts at the origin, as a LEF macro with ORIGIN 0 0 and FOREIGN tia 0 0 expects.

use std::collections::BTreeMap;

use anyhow::{anyhow, bail, Result};

use crate::geom::{um, Layer, Rect};
use crate::layout::mos::STRAP_WIDTH;
use crate::layout::{ring, via, Cell, OXIDE_MARGIN};
use crate::pdk::{self, METAL1, METAL3, METAL4, METAL5, VIA3, VIA4};

pub const CELL: &str = "tia";
pub const PORTS: [&str; 9] = crate::netlist::TIA_PORTS;
/// The bias lines from iref to tia_core, routed in this order
const BIAS: [&str; 4] = ["vb11", "vcp", "gp", "gn3"];
/// Feedback pins of tia_core and the outputs that they are joined to
const JOINS: [(&str, &str); 2] = [("fbp", "outp"), ("fbn", "outn")];
/// The bias lines keep off this cell of tia_core
const KEEP_OFF: &str = "tia_input";

const HALF: i64 = STRAP_WIDTH / 2;
/// From each cell's edge to the nearest jog in the gap
const GAP_CLEAR: i64 = 1000;
const ROW_PITCH: i64 = STRAP_WIDTH + 250;
/// The long side of a pad on a metal that a via stack passes through
const PASSING_PAD: i64 = 500;
/// Candidate places of a drop along a track
const STEP: i64 = 100;
/// The least width of the Metal4 bar that joins the two vdd straps
const VDD_BAR_MIN: i64 = 2000;
/// Metal1 bars that join the two vss rings, and how many
const RING_BAR: i64 = 1000;
const RING_BARS: i64 = 2;

/// The shapes of one route: its wires, and its via cuts, which carry no net
type Route = (Vec<Wire>, Vec<(Layer, Rect)>);

/// A shape of this cell's own wiring with the net that it carries
#[derive(Clone)]
struct Wire {
    net: String,
    layer: Layer,
    rect: Rect,
}

/// The wiring drawn so far, and the shapes of the placed cells that it must keep clear of
struct Router {
    wires: Vec<Wire>,
    cuts: Vec<(Layer, Rect)>,
    obstacles: Vec<(Layer, Rect)>,
    keep_off: Vec<Rect>,
}

impl Router {
    /// Vias from metal `from` to metal `to` at one point, with their pads
    fn stack(net: &str, from: Layer, to: Layer, x: i64, y: i64) -> Route {
        let metals = [METAL3, METAL4, METAL5];
        let index = |m: Layer| metals.iter().position(|n| *n == m).expect("a routed metal");
        let (a, b) = (index(from), index(to));
        let (mut wires, mut cuts) = (Vec::new(), Vec::new());
        if a == b {
            return (wires, cuts);
        }
        // a metal that the stack only passes gets a pad of the least area (M4.d)
        for metal in &metals[a.min(b) + 1..a.max(b)] {
            wires.push(Wire { net: net.to_string(), layer: *metal, rect: Rect::centred(x, y, STRAP_WIDTH, PASSING_PAD) });
        }
        for k in a.min(b)..a.max(b) {
            let cut = if k == 0 { VIA3 } else { VIA4 };
            let mut shapes = Cell::new("via");
            via(&mut shapes, cut, metals[k], metals[k + 1], x, y);
            for (layer, rect) in shapes.shapes {
                if layer == cut {
                    cuts.push((layer, rect));
                } else {
                    wires.push(Wire { net: net.to_string(), layer, rect });
                }
            }
        }
        (wires, cuts)
    }

    fn segment(net: &str, layer: Layer, (x0, y0): (i64, i64), (x1, y1): (i64, i64)) -> Wire {
        Wire { net: net.to_string(), layer, rect: Rect::new(x0.min(x1) - HALF, y0.min(y1) - HALF, x0.max(x1) + HALF, y0.max(y1) + HALF) }
    }

    /// A path of straight segments, each on its own metal, with via stacks at its ends and
    /// wherever the metal changes. Both ends land on Metal3 tracks.
    fn path(net: &str, points: &[(i64, i64)], metals: &[Layer]) -> Route {
        let (mut wires, mut cuts) = (Vec::new(), Vec::new());
        let mut add = |(w, c): Route| {
            wires.extend(w);
            cuts.extend(c);
        };
        for (k, metal) in metals.iter().enumerate() {
            let below = if k == 0 { METAL3 } else { metals[k - 1] };
            add(Router::stack(net, below, *metal, points[k].0, points[k].1));
            add((vec![Router::segment(net, *metal, points[k], points[k + 1])], Vec::new()));
        }
        add(Router::stack(net, *metals.last().expect("a path has a segment"), METAL3, points[metals.len()].0, points[metals.len()].1));
        (wires, cuts)
    }

    /// The first shape that `wires` would come too close to: a wire of another net, or a
    /// shape of a placed cell on the same metal other than the track that a pad lands on
    fn conflict(&self, wires: &[Wire], landings: &[Rect]) -> Option<String> {
        for wire in wires {
            if self.keep_off.iter().any(|k| k.intersection(&wire.rect).is_some()) {
                return Some(format!("{} crosses {KEEP_OFF}", wire.net));
            }
            for other in &self.wires {
                if other.layer == wire.layer && other.net != wire.net && wire.rect.grown(pdk::METALN_SPACE).intersection(&other.rect).is_some() {
                    return Some(format!("{} and {} come too close on {} at ({}, {}) um", wire.net, other.net, wire.layer, um(wire.rect.x0), um(wire.rect.y0)));
                }
            }
            let wide = |r: &Rect| r.width().min(r.height()) > pdk::METAL_WIDE;
            let landed = |r: &Rect| landings.iter().any(|l| l.touches(r)) || (wire.layer == METAL3 && r.x0 <= wire.rect.x0 && wire.rect.x1 <= r.x1 && r.y0 <= wire.rect.y0 && wire.rect.y1 <= r.y1);
            for (layer, r) in &self.obstacles {
                let space = if wide(r) || wide(&wire.rect) { pdk::METALN_SPACE_WIDE } else { pdk::METALN_SPACE };
                if *layer == wire.layer && wire.rect.grown(space).intersection(r).is_some() && !landed(r) {
                    return Some(format!("{} on {} at ({}, {}) um comes too close to a shape of a placed cell at ({}, {}) um", wire.net, wire.layer, um(wire.rect.x0), um(wire.rect.y0), um(r.x0), um(r.y0)));
                }
            }
        }
        None
    }

    /// The first route that keeps clear of everything drawn so far, or the reason why the
    /// last one tried does not
    fn first_clear(&self, routes: impl IntoIterator<Item = Route>) -> std::result::Result<Route, String> {
        let mut last = None;
        for route in routes {
            match self.conflict(&route.0, &[]) {
                None => return Ok(route),
                why => last = why,
            }
        }
        Err(last.unwrap_or_else(|| "its tracks are too short".into()))
    }

    fn commit(&mut self, (wires, cuts): Route) {
        self.wires.extend(wires);
        self.cuts.extend(cuts);
    }
}

/// Every shape of a cell and of the cells that it places, in its own coordinates
fn flat(cell: &Cell, library: &BTreeMap<&str, &Cell>) -> Result<Vec<(Layer, Rect)>> {
    let mut shapes = cell.shapes.clone();
    for instance in &cell.instances {
        let child = library.get(instance.cell.as_str()).ok_or_else(|| anyhow!("{} places {}, which is not drawn", cell.name, instance.cell))?;
        for (layer, r) in flat(child, library)? {
            let r = if instance.reflected { r.mirrored_y() } else { r };
            shapes.push((layer, r.shifted(instance.x, instance.y)));
        }
    }
    Ok(shapes)
}

/// A placed cell's pin on its Metal3 track, in this cell's coordinates
fn track(cell: &Cell, net: &str, place: impl Fn(Rect) -> Rect) -> Result<Rect> {
    let (layer, r) = cell.port(net)?;
    if layer != METAL3 {
        bail!("{net} of {} is not on a Metal3 track", cell.name);
    }
    Ok(place(r))
}

/// Places for a drop along a track's span, on the grid, from its left end
fn candidates(x0: i64, x1: i64) -> Vec<i64> {
    let (first, last) = (pdk::on_grid(x0 + HALF + pdk::GRID - 1), pdk::on_grid(x1 - HALF));
    (0..).map(|k| first + k * STEP).take_while(|x| *x <= last).collect()
}

/// Every pair of places along two spans, the nearest in x first
fn pairs(a: Rect, b: Rect) -> Vec<(i64, i64)> {
    let mut pairs: Vec<(i64, i64)> = candidates(a.x0, a.x1).into_iter().flat_map(|xa| candidates(b.x0, b.x1).into_iter().map(move |xb| (xa, xb))).collect();
    pairs.sort_by_key(|(xa, xb)| ((xa - xb).abs(), *xa, *xb));
    pairs
}

/// `core` and `reference` are the drawn tia_core and iref, `library` every cell that they place
pub fn draw(core: &Cell, reference: &Cell, library: &[&Cell]) -> Result<Cell> {
    let library: BTreeMap<&str, &Cell> = library.iter().map(|c| (c.name.as_str(), *c)).collect();
    let core_box = core.bbox().ok_or_else(|| anyhow!("{} is empty", core.name))?;
    let reference_box = reference.bbox().ok_or_else(|| anyhow!("{} is empty", reference.name))?.mirrored_y();

    // Tracks of each bias line; a line whose two tracks share no x jogs in the gap
    let dx = core_box.x1 - reference_box.x1;
    let mut jogs = 0;
    for net in BIAS {
        let (c, r) = (track(core, net, |r| r)?, track(reference, net, |r| r.shifted(dx, 0))?);
        if c.x0.max(r.x0) + STRAP_WIDTH > c.x1.min(r.x1) {
            jogs += 1;
        }
    }
    let gap = 2 * GAP_CLEAR + (jogs.max(1) - 1) * ROW_PITCH + STRAP_WIDTH;
    let dy = pdk::on_grid(core_box.y1 + gap - reference_box.y0);
    let place = move |r: Rect| r.mirrored_y().shifted(dx, dy);

    let mut cell = Cell::new(CELL);
    cell.place(core, 0, 0, false);
    cell.place(reference, dx, dy, true);
    let mut obstacles = flat(core, &library)?;
    obstacles.extend(flat(reference, &library)?.into_iter().map(|(layer, r)| (layer, place(r))));
    obstacles.retain(|(layer, _)| [METAL3, METAL4, METAL5].contains(layer));
    let keep_off = core.instances.iter().filter(|i| i.cell == KEEP_OFF).map(|i| i.bbox).collect();
    let mut router = Router { wires: Vec::new(), cuts: Vec::new(), obstacles, keep_off };

    // Feedback pins to the outputs on Metal4, straight where the two tracks share an x and
    // with one turn otherwise, the shortest way first
    for (feedback, output) in JOINS {
        let (from, to) = (track(core, feedback, |r| r)?, track(core, output, |r| r)?);
        let (y0, y1) = (pdk::on_grid(from.centre().1), pdk::on_grid(to.centre().1));
        let routes = pairs(from, to).into_iter().flat_map(|(xf, xo)| {
            if xf == xo {
                vec![Router::path(output, &[(xf, y0), (xf, y1)], &[METAL4])]
            } else {
                vec![Router::path(output, &[(xf, y0), (xf, y1), (xo, y1)], &[METAL4, METAL4]), Router::path(output, &[(xf, y0), (xo, y0), (xo, y1)], &[METAL4, METAL4])]
            }
        });
        let found = router.first_clear(routes).map_err(|why| anyhow!("no clear way on Metal4 from {feedback} to {output} in {}: {why}", core.name))?;
        router.commit(found);
    }

    // Bias lines, straight down where the tracks share an x, else down to a row of the gap,
    // along it on Metal3 and down again
    let mut row = 0;
    for net in BIAS {
        let (c, r) = (track(core, net, |r| r)?, track(reference, net, place)?);
        let (yc, yr) = (pdk::on_grid(c.centre().1), pdk::on_grid(r.centre().1));
        let (x0, x1) = (c.x0.max(r.x0), c.x1.min(r.x1));
        let found = if x0 + STRAP_WIDTH <= x1 {
            router.first_clear(candidates(x0, x1).into_iter().map(|x| Router::path(net, &[(x, yr), (x, yc)], &[METAL5])))
        } else {
            let y = pdk::on_grid(core_box.y1 + GAP_CLEAR + HALF + row * ROW_PITCH);
            row += 1;
            router.first_clear(pairs(r, c).into_iter().map(|(xr, xc)| Router::path(net, &[(xr, yr), (xr, y), (xc, y), (xc, yc)], &[METAL5, METAL3, METAL5])))
        };
        let found = found.map_err(|why| anyhow!("no clear way for {net} from {} to {}: {why}", reference.name, core.name))?;
        router.commit(found);
    }

    // vdd: one Metal4 bar across the gap, over the widest part of the x that the two straps
    // share which the pads of the bias lines leave free
    let (_, vdd_c) = core.port("vdd")?;
    let vdd_r = place(reference.port("vdd")?.1);
    let (y0, y1) = (vdd_c.y1, vdd_r.y0);
    let mut free = vec![(vdd_c.x0.max(vdd_r.x0), vdd_c.x1.min(vdd_r.x1))];
    for wire in router.wires.iter().filter(|w| w.layer == METAL4 && w.rect.y0 < y1 + pdk::METALN_SPACE_WIDE && y0 - pdk::METALN_SPACE_WIDE < w.rect.y1) {
        let (b0, b1) = (wire.rect.x0 - pdk::METALN_SPACE_WIDE, wire.rect.x1 + pdk::METALN_SPACE_WIDE);
        free = free.into_iter().flat_map(|(a0, a1)| [(a0, a1.min(b0)), (a0.max(b1), a1)]).filter(|(a0, a1)| a1 > a0).collect();
    }
    let (x0, x1) = free.into_iter().max_by_key(|(a0, a1)| a1 - a0).unwrap_or((0, 0));
    if x1 - x0 < VDD_BAR_MIN {
        bail!("the vdd straps of {} and {} share less than {} um of x to be joined", core.name, reference.name, um(VDD_BAR_MIN));
    }
    let bar = vec![Wire { net: "vdd".into(), layer: METAL4, rect: Rect::new(pdk::on_grid(x0 + pdk::GRID - 1), y0, pdk::on_grid(x1), y1) }];
    if let Some(why) = router.conflict(&bar, &[vdd_c, vdd_r]) {
        bail!("the vdd bar: {why}");
    }
    router.commit((bar, Vec::new()));

    // vss: Metal1 bars from ring to ring, spread over the x that both rings share
    let ring_c = core_box.grown(-OXIDE_MARGIN);
    let ring_r = place(reference.bbox().expect("iref has shapes")).grown(-OXIDE_MARGIN);
    let (low, high) = (ring_c.x0.max(ring_r.x0) + ring::WIDTH, ring_c.x1.min(ring_r.x1) - ring::WIDTH);
    if high - low < RING_BARS * RING_BAR {
        bail!("the rings of {} and {} share too little width to be joined", core.name, reference.name);
    }
    for k in 0..RING_BARS {
        let x = pdk::on_grid(low + (high - low) * (2 * k + 1) / (2 * RING_BARS));
        router.commit((vec![Wire { net: "vss".into(), layer: METAL1, rect: Rect::new(x - RING_BAR / 2, ring_c.y1 - ring::WIDTH, x + RING_BAR / 2, ring_r.y0 + ring::WIDTH) }], Vec::new()));
    }

    for wire in &router.wires {
        cell.add(wire.layer, wire.rect);
    }
    for (layer, rect) in &router.cuts {
        cell.add(*layer, *rect);
    }

    // Ports pinned again on the metal of tia_core
    for port in PORTS {
        let (layer, rect) = core.port(port)?;
        cell.add(layer, rect);
        cell.pin(layer, rect, port);
    }

    // The box's lower left corner at the origin, where the LEF abstract and a placer put it
    let bbox = cell.bbox().expect("tia holds its two cells");
    Ok(cell.transformed(|r| r.shifted(-bbox.x0, -bbox.y0)))
}
