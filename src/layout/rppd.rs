//! The salicide-blocked p+ poly resistor rppd. The body is PolyRes under SalBlock, and
//! each free end carries a GatPoly head with a row of contacts exactly Rppd.c from the
//! SalBlock edge, under a Metal1 pad. A folded piece has its legs side by side at the
//! model's leg space, with a bend of PolyRes one width long joining them at the top.
//! pSD and EXTBlock cover the whole piece.

use anyhow::{bail, Result};

use crate::geom::{um, Rect};
use crate::layout::Cell;
use crate::pdk::{self, CONT, EXTBLOCK, GATPOLY, METAL1, POLYRES, PSD, SALBLOCK};

/// GatPoly of a head beyond the body: the SalBlock space, the contact and its enclosure
pub const HEAD: i64 = pdk::SAL_TO_CONT + pdk::CONT_SIZE + pdk::POLY_ENCLOSES_CONT;
/// Poly space between the legs of a folded piece, the model's ps
pub const LEG_SPACE: i64 = 180;
/// Poly of neighbouring pieces this far apart keeps their SalBlock, pSD and EXTBlock apart
pub const PIECE_SPACE: i64 = pdk::SAL_SPACE + 2 * pdk::SAL_ENCLOSES_POLY;
/// Metal1 pads stand back from the poly edge, so that the pads of two legs keep M1.b
const PAD_INSET: i64 = 20;
/// A pad holds a Via1 landing and has the least Metal1 area (M1.d)
const PAD_MIN: i64 = crate::layout::mos::PAD_WIDTH;
const LANDING: i64 = pdk::VIA_SIZE + 2 * pdk::METAL_ENDCAP;

/// One piece: drawn width, length of each leg and bends, in nanometres
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rppd {
    pub w: i64,
    pub l: i64,
    pub bends: u32,
}

/// A drawn piece with its first leg at x from 0 to w and its legs' bodies at y from 0 to l
#[derive(Clone, Debug)]
pub struct Piece {
    pub cell: Cell,
    /// Metal1 pad of each head: the first leg's, then the last leg's
    pub heads: [Rect; 2],
    /// Extent of the poly, heads and bend included
    pub poly: Rect,
}

impl Rppd {
    pub fn check(&self) -> Result<()> {
        if self.w < pdk::RPPD_W_MIN || self.l < pdk::RPPD_L_MIN {
            bail!(
                "an {} of {} um by {} um is below the least width of {} um (Rppd.a) or length of {} um (Rppd.e)",
                pdk::RPPD,
                um(self.w),
                um(self.l),
                um(pdk::RPPD_W_MIN),
                um(pdk::RPPD_L_MIN)
            );
        }
        if self.w % pdk::GRID != 0 || self.l % pdk::GRID != 0 {
            bail!("an {} of {} um by {} um is off the {} nm grid", pdk::RPPD, um(self.w), um(self.l), pdk::GRID);
        }
        // A second bend would put the SalBlock of a bottom bend within Sal.e of the first head
        if self.bends > 1 {
            bail!("an {} with {} bends cannot be drawn at the leg space of {} um; the generator draws at most one bend", pdk::RPPD, self.bends, um(LEG_SPACE));
        }
        Ok(())
    }

    pub fn width(&self) -> i64 {
        (self.bends as i64 + 1) * self.w + self.bends as i64 * LEG_SPACE
    }

    pub fn draw(&self) -> Result<Piece> {
        self.check()?;
        let mut cell = Cell::new("rppd");
        let width = self.width();
        for leg in 0..=self.bends as i64 {
            let x0 = leg * (self.w + LEG_SPACE);
            cell.add(POLYRES, Rect::new(x0, 0, x0 + self.w, self.l));
        }
        let body_top = if self.bends == 1 {
            cell.add(POLYRES, Rect::new(0, self.l, width, self.l + self.w));
            self.l + self.w + pdk::SAL_ENCLOSES_POLY
        } else {
            self.l
        };
        cell.add(SALBLOCK, Rect::new(-pdk::SAL_ENCLOSES_POLY, 0, width + pdk::SAL_ENCLOSES_POLY, body_top));

        let first = head(&mut cell, 0, self.w, false, 0);
        let last = if self.bends == 1 { head(&mut cell, self.w + LEG_SPACE, width, false, 0) } else { head(&mut cell, 0, self.w, true, self.l) };
        let top = if self.bends == 1 { self.l + self.w } else { self.l + HEAD };
        let poly = Rect::new(0, -HEAD, width, top);
        cell.add(PSD, poly.grown(pdk::PSD_ENCLOSES_RPPD));
        cell.add(EXTBLOCK, poly.grown(pdk::SAL_ENCLOSES_POLY));
        Ok(Piece { cell, heads: [first, last], poly })
    }
}

/// A head on the leg from x0 to x1, below y = 0 or, with `above`, above y = `at`
fn head(cell: &mut Cell, x0: i64, x1: i64, above: bool, at: i64) -> Rect {
    let place = |y0: i64, y1: i64| if above { Rect::new(x0, at - y0, x1, at - y1) } else { Rect::new(x0, y0, x1, y1) };
    cell.add(GATPOLY, place(-HEAD, 0));
    let contact_y = (-pdk::SAL_TO_CONT - pdk::CONT_SIZE, -pdk::SAL_TO_CONT);
    let count = ((x1 - x0 - 2 * pdk::POLY_ENCLOSES_CONT + pdk::CONT_SPACE) / (pdk::CONT_SIZE + pdk::CONT_SPACE)).max(1);
    let span = count * pdk::CONT_SIZE + (count - 1) * pdk::CONT_SPACE;
    let start = pdk::on_grid(x0 + (x1 - x0 - span) / 2);
    for k in 0..count {
        let x = start + k * (pdk::CONT_SIZE + pdk::CONT_SPACE);
        let contact = place(contact_y.0, contact_y.1);
        cell.add(CONT, Rect::new(x, contact.y0, x + pdk::CONT_SIZE, contact.y1));
    }
    let centre = (contact_y.0 + contact_y.1) / 2;
    let pad_x = ((x0 + PAD_INSET).min(start - pdk::METAL_ENDCAP), (x1 - PAD_INSET).max(start + span + pdk::METAL_ENDCAP));
    let pad_x = if pad_x.1 - pad_x.0 < PAD_MIN { ((x0 + x1 - PAD_MIN) / 2, (x0 + x1 + PAD_MIN) / 2) } else { pad_x };
    let y = place(centre - LANDING / 2, centre + LANDING / 2);
    let pad = Rect::new(pdk::on_grid(pad_x.0), y.y0, pdk::on_grid(pad_x.0) + (pad_x.1 - pad_x.0), y.y1);
    cell.add(METAL1, pad);
    pad
}

#[cfg(test)]
mod tests {
    use super::*;

    fn on(cell: &Cell, layer: crate::geom::Layer) -> Vec<Rect> {
        cell.on(layer).copied().collect()
    }

    // At w = 1 um the heads match the kit's rule values: 0.43 um of GatPoly beyond the body
    // with the contacts from 0.2 to 0.36 um, and three contacts across
    #[test]
    fn straight_piece_by_hand() {
        let piece = Rppd { w: 1000, l: 8200, bends: 0 }.draw().unwrap();
        assert_eq!(on(&piece.cell, POLYRES), vec![Rect::new(0, 0, 1000, 8200)]);
        assert_eq!(on(&piece.cell, SALBLOCK), vec![Rect::new(-200, 0, 1200, 8200)]);
        assert_eq!(piece.poly, Rect::new(0, -430, 1000, 8630));
        let contacts = on(&piece.cell, CONT);
        assert_eq!(contacts.len(), 6);
        assert!(contacts.iter().all(|c| c.y1 == -200 || c.y0 == 8400), "{contacts:?}");
        assert_eq!(contacts[0], Rect::new(80, -360, 240, -200));
        assert_eq!(piece.heads[0], Rect::new(20, -425, 980, -135));
        assert_eq!(piece.heads[1], Rect::new(20, 8335, 980, 8625));
    }

    #[test]
    fn folded_piece_has_both_heads_below() {
        let piece = Rppd { w: 1000, l: 10_000, bends: 1 }.draw().unwrap();
        assert_eq!(piece.poly, Rect::new(0, -430, 2180, 11_000));
        assert!(on(&piece.cell, POLYRES).contains(&Rect::new(0, 10_000, 2180, 11_000)));
        assert_eq!(on(&piece.cell, SALBLOCK), vec![Rect::new(-200, 0, 2380, 11_200)]);
        assert!(piece.heads.iter().all(|h| h.y1 < 0));
        assert!(piece.heads[1].x0 - piece.heads[0].x1 >= pdk::METAL1_SPACE);
    }

    #[test]
    fn narrowest_piece_has_one_contact_under_a_via_landing() {
        let piece = Rppd { w: 500, l: 500, bends: 0 }.draw().unwrap();
        assert_eq!(on(&piece.cell, CONT).len(), 2);
        assert!(piece.heads.iter().all(|h| h.width() >= PAD_MIN && h.height() >= LANDING));
        assert!(piece.heads.iter().all(|h| h.area() >= 90_000));
    }

    #[test]
    fn pieces_outside_the_rules_are_refused() {
        for (piece, phrase) in [
            (Rppd { w: 450, l: 8200, bends: 0 }, "Rppd.a"),
            (Rppd { w: 1000, l: 375, bends: 0 }, "Rppd.e"),
            (Rppd { w: 1002, l: 8200, bends: 0 }, "grid"),
            (Rppd { w: 1000, l: 8200, bends: 2 }, "at most one bend"),
        ] {
            let err = piece.draw().unwrap_err().to_string();
            assert!(err.contains(phrase), "{piece:?}: {err}");
        }
    }
}
