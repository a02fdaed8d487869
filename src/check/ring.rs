//! The p+ guard ring must close around the input pair. The plane outside the ring is
//! flood-filled from the gates, and a fill that reaches the edge of the cell has found an
//! opening in the ring.

use std::collections::VecDeque;

use super::gds::{point_um, FlatCell};
use super::plane::Plane;
use super::Outcome;
use crate::geom::Rect;
use crate::pdk::{ACTIV, GATPOLY, NWELL, PSD};

const NAME: &str = "ring";

// Plane bits
const A: u16 = 1;
const P: u16 = 2;
const N: u16 = 4;
const G: u16 = 8;

/// Free space around the shapes, so that the fill has an outside to reach
const MARGIN: i64 = 1000;

fn is_ring(bits: u16) -> bool {
    bits & (A | P) == A | P && bits & N == 0
}

fn is_seed(bits: u16) -> bool {
    bits & (A | G | N) == A | G | N
}

pub fn check(cell: &FlatCell) -> Outcome {
    let layers = [(ACTIV, A), (PSD, P), (NWELL, N), (GATPOLY, G)];
    let Some(bbox) = layers.iter().flat_map(|(layer, _)| cell.on(*layer)).copied().reduce(|a, b| a.union(&b)) else {
        return Outcome::fail(NAME, "no shapes on Activ, pSD, NWell or GatPoly".to_string());
    };
    let mut plane = Plane::new(bbox.grown(MARGIN), layers.iter().flat_map(|(layer, _)| cell.on(*layer)));
    for (layer, bit) in layers {
        plane.paint(bit, cell.on(layer));
    }

    let ring: Vec<usize> = (0..plane.len()).filter(|&k| is_ring(plane.bits(k))).collect();
    if ring.is_empty() {
        return Outcome::fail(NAME, "no p+ substrate ring (no Activ with pSD outside NWell)".to_string());
    }
    let ring_box = ring.iter().map(|&k| plane.rect(k)).reduce(|a, b| a.union(&b)).unwrap();
    let gates = plane.components(is_seed).len();
    if gates == 0 {
        return Outcome::fail(NAME, "no gates of the input pair (no GatPoly over Activ inside NWell)".to_string());
    }
    let gates = if gates == 1 { "1 gate".to_string() } else { format!("{gates} gates") };
    let extent = format!("p+ ring from {} to {}", point_um((ring_box.x0, ring_box.y0)), point_um((ring_box.x1, ring_box.y1)));

    match fill(&plane) {
        None => Outcome::pass(NAME, format!("the {extent} closes around {gates}")),
        Some(path) => {
            // The way out enters the ring's outline at the opening
            let opening = path.iter().map(|&k| plane.rect(k)).find(|r| inside(r, &ring_box)).unwrap_or_else(|| plane.rect(path[0]));
            let size = format!("{} x {} nm", opening.width(), opening.height());
            Outcome::fail(NAME, format!("the fill from {gates} leaks out of the {extent} through an opening of {size} at {}", point_um(opening.centre())))
        }
    }
}

fn inside(r: &Rect, outer: &Rect) -> bool {
    r.x0 >= outer.x0 && r.x1 <= outer.x1 && r.y0 >= outer.y0 && r.y1 <= outer.y1
}

/// Fill from every gate cell through cells outside the ring. Returns the way out, from
/// the border of the plane back to a gate, or None if the fill stays inside. The fill
/// also passes between cells that share only a corner, because two ring pieces that
/// touch at a point do not close the ring.
fn fill(plane: &Plane) -> Option<Vec<usize>> {
    let mut from = vec![usize::MAX; plane.len()];
    let mut queue = VecDeque::new();
    for (k, slot) in from.iter_mut().enumerate() {
        if is_seed(plane.bits(k)) {
            *slot = k;
            queue.push_back(k);
        }
    }
    while let Some(cell) = queue.pop_front() {
        if plane.on_border(cell) {
            let mut path = vec![cell];
            let mut k = cell;
            while from[k] != k {
                k = from[k];
                path.push(k);
            }
            return Some(path);
        }
        for next in plane.touching(cell) {
            if from[next] == usize::MAX && !is_ring(plane.bits(next)) {
                from[next] = cell;
                queue.push_back(next);
            }
        }
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::ring::sides;

    /// A gate in a well inside a p+ ring of 100 nm around a 1000 nm square
    fn cell(gap: i64) -> FlatCell {
        let mut cell = FlatCell::default();
        for side in sides(Rect::new(0, 0, 1000, 1000), 100) {
            cell.add(PSD, side);
            if side.x1 == 0 && gap > 0 {
                cell.add(ACTIV, Rect::new(side.x0, side.y0, side.x1, 500));
                cell.add(ACTIV, Rect::new(side.x0, 500 + gap, side.x1, side.y1));
            } else {
                cell.add(ACTIV, side);
            }
        }
        cell.add(NWELL, Rect::new(200, 200, 800, 800));
        cell.add(ACTIV, Rect::new(300, 400, 700, 600));
        cell.add(GATPOLY, Rect::new(450, 300, 550, 700));
        cell
    }

    #[test]
    fn closed_ring_passes() {
        let outcome = check(&cell(0));
        assert!(outcome.passed, "{outcome:?}");
        assert!(outcome.detail.contains("around 1 gate"), "{outcome:?}");
    }

    #[test]
    fn one_grid_step_leaks() {
        let outcome = check(&cell(5));
        assert!(!outcome.passed);
        assert!(outcome.detail.contains("through an opening of 100 x 5 nm at (-0.05, 0.502) um"), "{outcome:?}");
    }

    #[test]
    fn sides_that_meet_only_at_corners_leak() {
        let mut c = FlatCell::default();
        for side in [
            Rect::new(0, -100, 1000, 0),
            Rect::new(1000, 0, 1100, 1000),
            Rect::new(0, 1000, 1000, 1100),
            Rect::new(-100, 0, 0, 1000),
        ] {
            c.add(ACTIV, side);
            c.add(PSD, side);
        }
        c.add(NWELL, Rect::new(200, 200, 800, 800));
        c.add(ACTIV, Rect::new(300, 400, 700, 600));
        c.add(GATPOLY, Rect::new(450, 300, 550, 700));
        let outcome = check(&c);
        assert!(!outcome.passed, "{outcome:?}");
        assert!(outcome.detail.contains("leaks"), "{outcome:?}");
    }

    #[test]
    fn ring_inside_the_well_does_not_count() {
        let mut c = cell(0);
        c.add(NWELL, Rect::new(-500, -500, 1500, 1500));
        let outcome = check(&c);
        assert!(!outcome.passed && outcome.detail.contains("no p+ substrate ring"), "{outcome:?}");
    }

    #[test]
    fn missing_ring_or_gates_fail() {
        let mut no_ring = cell(0);
        no_ring.shapes.remove(&PSD);
        assert!(check(&no_ring).detail.contains("no p+ substrate ring"));
        let mut no_gates = cell(0);
        no_gates.shapes.remove(&GATPOLY);
        assert!(check(&no_gates).detail.contains("no gates"));
        assert!(!check(&FlatCell::default()).passed);
    }
}
