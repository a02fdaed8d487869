//! A row of MOS fingers with shared diffusion. The row is drawn with its active area at
//! y from 0 to w and x from 0 to its width. Every diffusion gets a column of contacts and a
//! Metal1 strap, and every gate runs the end cap past the active area on both sides. The
//! cell that places the row extends gates and straps to its own routing.

use crate::geom::Rect;
use crate::layout::Cell;
use crate::pdk::{self, ACTIV, CONT, GATPOLY, METAL1};

/// As wide as a via's landing pad, so straps and pads merge into straight edges
pub const STRAP_WIDTH: i64 = pdk::VIA_SIZE + 2 * pdk::METAL_ENDCAP;

#[derive(Clone, Debug)]
pub struct Row {
    pub gates: usize,
    pub w: i64,
    pub l: i64,
}

#[derive(Clone, Debug)]
pub struct RowGeometry {
    pub activ: Rect,
    /// x extent of each gate, left to right
    pub gate_x: Vec<(i64, i64)>,
    /// x centre of the contact column of each diffusion, one more than the gates
    pub diffusion_x: Vec<i64>,
    /// y extent of the contact columns, the same for every diffusion
    pub contact_y: (i64, i64),
    pub cell: Cell,
}

/// From a gate's edge to the centre of the next contact column
const GATE_TO_COLUMN: i64 = pdk::CONT_TO_GATE + pdk::CONT_SIZE / 2;
/// From the outer active edge to the first gate
const OUTER_DIFFUSION: i64 = pdk::ACTIV_ENCLOSES_CONT + pdk::CONT_SIZE + pdk::CONT_TO_GATE;

impl Row {
    pub fn pitch(&self) -> i64 {
        self.l + 2 * GATE_TO_COLUMN
    }

    pub fn draw(&self) -> RowGeometry {
        let mut cell = Cell::new("row");
        let gate_x: Vec<(i64, i64)> = (0..self.gates)
            .map(|i| {
                let x0 = OUTER_DIFFUSION + i as i64 * self.pitch();
                (x0, x0 + self.l)
            })
            .collect();
        let last = gate_x.last().expect("a row has gates").1;
        let activ = Rect::new(0, 0, last + OUTER_DIFFUSION, self.w);

        let mut diffusion_x = vec![pdk::ACTIV_ENCLOSES_CONT + pdk::CONT_SIZE / 2];
        diffusion_x.extend(gate_x.iter().map(|&(_, x1)| x1 + GATE_TO_COLUMN));

        cell.add(ACTIV, activ);
        for &(x0, x1) in &gate_x {
            cell.add(GATPOLY, Rect::new(x0, -pdk::GAT_ENDCAP, x1, self.w + pdk::GAT_ENDCAP));
        }

        let contacts = contact_column(0, self.w);
        let contact_y = (contacts.first().unwrap().0, contacts.last().unwrap().1);
        for &x in &diffusion_x {
            for &(y0, y1) in &contacts {
                cell.add(CONT, Rect::new(x - pdk::CONT_SIZE / 2, y0, x + pdk::CONT_SIZE / 2, y1));
            }
            cell.add(
                METAL1,
                Rect::new(
                    x - STRAP_WIDTH / 2,
                    contact_y.0 - pdk::METAL_ENDCAP,
                    x + STRAP_WIDTH / 2,
                    contact_y.1 + pdk::METAL_ENDCAP,
                ),
            );
        }
        RowGeometry { activ, gate_x, diffusion_x, contact_y, cell }
    }
}

/// Poly bar below a row that joins all of its gates, contacted beyond the row's left end,
/// for a row that holds one device. Returns the bar with its contact and the Metal1 pad over
/// the contact, which is as large as a via landing.
pub fn gate_bar(geometry: &RowGeometry) -> (Cell, Rect) {
    let mut cell = Cell::new("gate bar");
    let top = -pdk::GAT_ENDCAP;
    let bottom = top - GATE_BAR;
    let last = geometry.gate_x.last().expect("a row has gates").1;
    cell.add(GATPOLY, Rect::new(GATE_BAR_REACH, bottom, last, top));
    let centre = (GATE_BAR_REACH + GATE_CONTACT_INSET + pdk::CONT_SIZE / 2, (top + bottom) / 2);
    cell.add(CONT, Rect::centred(centre.0, centre.1, pdk::CONT_SIZE, pdk::CONT_SIZE));
    let pad = Rect::centred(centre.0, centre.1, PAD_WIDTH, STRAP_WIDTH);
    cell.add(METAL1, pad);
    (cell, pad)
}

/// Height of the gate bar: a contact and its poly enclosure
pub const GATE_BAR: i64 = pdk::CONT_SIZE + 2 * pdk::POLY_ENCLOSES_CONT;
/// x of the bar's left end, past the row's active edge at 0, so that a strap from the
/// contact keeps its space to a two-cut landing on the first diffusion's strap
pub const GATE_BAR_REACH: i64 = -800;
const GATE_CONTACT_INSET: i64 = 70;
/// A via landing wide enough for the least Metal1 area (M1.d)
pub const PAD_WIDTH: i64 = 320;

/// Contacts spread evenly between y0 and y1 with the active enclosure at both ends.
pub fn contact_column(y0: i64, y1: i64) -> Vec<(i64, i64)> {
    let room = y1 - y0 - 2 * pdk::ACTIV_ENCLOSES_CONT;
    let pitch = pdk::CONT_SIZE + pdk::CONT_SPACE;
    let count = ((room + pdk::CONT_SPACE) / pitch).max(1);
    let span = count * pdk::CONT_SIZE + (count - 1) * pdk::CONT_SPACE;
    let start = pdk::on_grid(y0 + (y1 - y0 - span) / 2);
    (0..count).map(|i| (start + i * pitch, start + i * pitch + pdk::CONT_SIZE)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn finger_pitch_and_outer_diffusion() {
        let g = Row { gates: 3, w: 5000, l: 500 }.draw();
        assert_eq!(g.gate_x, vec![(340, 840), (1220, 1720), (2100, 2600)]);
        assert_eq!(g.activ, Rect::new(0, 0, 2940, 5000));
        assert_eq!(g.diffusion_x, vec![150, 1030, 1910, 2790]);
    }

    #[test]
    fn contacts_keep_enclosure_and_space() {
        for w in [300, 500, 1000, 5000, 7345] {
            let column = contact_column(0, w);
            assert!(column.first().unwrap().0 >= pdk::ACTIV_ENCLOSES_CONT, "w {w}");
            assert!(column.last().unwrap().1 <= w - pdk::ACTIV_ENCLOSES_CONT, "w {w}");
            for pair in column.windows(2) {
                assert!(pair[1].0 - pair[0].1 >= pdk::CONT_SPACE);
            }
            assert!(column.iter().all(|&(y0, _)| y0 % pdk::GRID == 0));
        }
        assert_eq!(contact_column(0, 5000).len(), 14);
    }

    // The contact sits 0.57 um left of the active edge, past Cnt.e, and its pad is 0.5 um
    // from the strap of the first diffusion
    #[test]
    fn gate_bar_is_contacted_beyond_the_row() {
        let row = Row { gates: 2, w: 9750, l: 450 }.draw();
        let (bar, pad) = gate_bar(&row);
        let contact = *bar.on(CONT).next().unwrap();
        assert_eq!(contact, Rect::new(-730, -410, -570, -250));
        assert!(-contact.x1 >= pdk::POLY_CONT_TO_ACTIV);
        let strap_left = row.diffusion_x[0] - STRAP_WIDTH / 2;
        assert!(strap_left - pad.x1 >= pdk::METALN_SPACE, "{pad:?}");
    }
}
