//! Closed tie rings: an active ring with contacts all the way round under a Metal1 ring.
//! An n+ ring inside an n-well ties the well, and a p+ ring (with pSD) ties the substrate.

use crate::geom::Rect;
use crate::layout::Cell;
use crate::pdk::{self, ACTIV, CONT, METAL1, PSD};

pub const WIDTH: i64 = 400;

/// The four sides of a closed ring of the given width around `inner`, overlapping at the corners.
pub fn sides(inner: Rect, width: i64) -> [Rect; 4] {
    let outer = inner.grown(width);
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
    ]
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Tie {
    /// n+ in an n-well: no implant layer, the kit dopes unmarked active n-type
    Well,
    /// p+ in the substrate
    Substrate,
}

/// A tie ring whose active area starts at `inner`.
pub fn tie_ring(inner: Rect, tie: Tie) -> Cell {
    let mut cell = Cell::new("ring");
    for side in sides(inner, WIDTH) {
        cell.add(ACTIV, side);
        cell.add(METAL1, side);
    }
    if tie == Tie::Substrate {
        let implant = 100;
        for side in sides(inner.grown(-implant), WIDTH + 2 * implant) {
            cell.add(PSD, side);
        }
    }
    for (x, y) in contact_centres(inner.grown(WIDTH / 2)) {
        cell.add(CONT, Rect::centred(x, y, pdk::CONT_SIZE, pdk::CONT_SIZE));
    }
    cell
}

/// Contact centres along the centre line of the ring, corners included, evenly spread so
/// that every space is at least the contact space after snapping to the grid.
fn contact_centres(line: Rect) -> Vec<(i64, i64)> {
    let pitch = pdk::CONT_SIZE + pdk::CONT_SPACE + 2 * pdk::GRID;
    let spread = |a: i64, b: i64| -> Vec<i64> {
        let steps = ((b - a) / pitch).max(1);
        (0..=steps).map(|i| pdk::on_grid(a + (b - a) * i / steps)).collect()
    };
    let mut centres = Vec::new();
    for x in spread(line.x0, line.x1) {
        centres.push((x, line.y0));
        centres.push((x, line.y1));
    }
    for y in spread(line.y0, line.y1) {
        if y != line.y0 && y != line.y1 {
            centres.push((line.x0, y));
            centres.push((line.x1, y));
        }
    }
    centres
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sides_close_the_ring() {
        let inner = Rect::new(0, 0, 1000, 2000);
        let s = sides(inner, 400);
        let outer = inner.grown(400);
        assert_eq!(s.iter().fold(s[0], |a, b| a.union(b)), outer);
        assert!(s.iter().all(|r| r.intersection(&inner).is_none()));
    }

    #[test]
    fn ring_contacts_keep_their_space() {
        let centres = contact_centres(Rect::new(0, 0, 10_015, 7_005));
        for (i, a) in centres.iter().enumerate() {
            for b in &centres[i + 1..] {
                let gap = (a.0 - b.0).abs().max((a.1 - b.1).abs()) - pdk::CONT_SIZE;
                assert!(gap >= pdk::CONT_SPACE, "{a:?} {b:?}");
            }
        }
    }
}
