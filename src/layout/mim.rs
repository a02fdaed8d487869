//! The MIM capacitor cap_cmim. The bottom plate is Metal5 around the Cmim rectangle, and the
//! top plate is TopMetal1 on a grid of Vmim cuts. Both plates come down to Metal2 in via
//! stacks below the capacitor: the top plate's on the left, from TopMetal1 through TopVia1
//! to a Metal5 island of its own, and the bottom plate's on the right, straight from the
//! Metal5 plate. Each stack ends in a Metal2 landing, and nothing of the cell lies lower.

use anyhow::{bail, Result};

use crate::geom::{um, Rect};
use crate::layout::Cell;
use crate::pdk::{self, METAL2, METAL3, METAL4, METAL5, MIM, TOPMETAL1, TOPVIA1, VIA2, VIA3, VIA4, VMIM};

/// A drawn capacitor with the centres of its two Metal2 landings
#[derive(Clone, Debug)]
pub struct Mim {
    pub cell: Cell,
    pub top: (i64, i64),
    pub bottom: (i64, i64),
}

/// Via2, Via3 and Via4 are stacked in two rows of two cuts, under square landings
const STACK_PITCH: i64 = pdk::VIA_SIZE + pdk::VIA_SPACE;
pub const LANDING: i64 = STACK_PITCH + pdk::VIA_SIZE + 2 * pdk::METAL_ENDCAP;
/// The row of TopVia1 cuts grows with the side up to this many
const TOPVIA1_MAX: i64 = 8;
const TOPVIA1_MIN: i64 = 2;
const TOPVIA1_PITCH: i64 = pdk::TOPVIA1_SIZE + pdk::TOPVIA1_SPACE;
/// TopMetal1 reaches past the island's Metal5 on either side
const TOPMETAL1_OVERHANG: i64 = pdk::TOPMETAL1_ENCLOSES_TOPVIA1 - pdk::METAL5_ENCLOSES_TOPVIA1;
/// The TopVia1 row sits high enough that TopMetal1 ends at the landings' bottom edge
const ISLAND_HEIGHT: i64 = pdk::TOPMETAL1_ENCLOSES_TOPVIA1 + pdk::TOPVIA1_SIZE + pdk::METAL5_ENCLOSES_TOPVIA1;
/// The plate is wider than M5.e's 0.39 um and the island's run along it may pass 1 um
const ISLAND_SPACE: i64 = pdk::METALN_SPACE_WIDE;

/// The rules that the Cmim rectangle itself must meet
pub fn check(w: i64, l: i64) -> Result<()> {
    let sides = format!("{} of {} um by {} um", pdk::CMIM, um(w), um(l));
    if w % pdk::GRID != 0 || l % pdk::GRID != 0 {
        bail!("a {sides} is off the {} nm grid", pdk::GRID);
    }
    if w.min(l) < pdk::MIM_SIDE_MIN {
        bail!("a {sides} is below the least side of {} um (MIM.a)", um(pdk::MIM_SIDE_MIN));
    }
    let area = w as i128 * l as i128;
    if area < pdk::MIM_AREA_MIN {
        bail!("a {sides} has {:.4} um2, below the least area of 1.3 um2 (MIM.f)", area as f64 * 1e-6);
    }
    if area > pdk::MIM_AREA_MAX {
        bail!("a {sides} has {:.0} um2, above the greatest area of 5625 um2 (MIM.g)", area as f64 * 1e-6);
    }
    Ok(())
}

/// Vmim cuts along one side: the first cut's offset from the Cmim edge and the count
fn vmim_row(side: i64) -> (i64, i64) {
    let pitch = pdk::VMIM_SIZE + pdk::VMIM_SPACE;
    let count = (side - 2 * pdk::MIM_ENCLOSES_VMIM + pdk::VMIM_SPACE) / pitch;
    let span = count * pitch - pdk::VMIM_SPACE;
    (pdk::on_grid((side - span) / 2), count)
}

/// Extent of the top plate's TopMetal1 along one side: the cuts with TV1.d around them, and
/// at least TM1.a
fn top_plate(first: i64, count: i64) -> (i64, i64) {
    let span = count * (pdk::VMIM_SIZE + pdk::VMIM_SPACE) - pdk::VMIM_SPACE;
    let (low, high) = (first - pdk::TOPMETAL1_ENCLOSES_TOPVIA1, first + span + pdk::TOPMETAL1_ENCLOSES_TOPVIA1);
    if high - low >= pdk::TOPMETAL1_WIDTH_MIN {
        return (low, high);
    }
    let centre = first + span / 2;
    (centre - pdk::TOPMETAL1_WIDTH_MIN / 2, centre + pdk::TOPMETAL1_WIDTH_MIN / 2)
}

/// Via2, Via3 and Via4 on four points about a centre, with square Metal2 to Metal4 landings
fn stack(cell: &mut Cell, cx: i64, cy: i64) {
    for metal in [METAL2, METAL3, METAL4] {
        cell.add(metal, Rect::centred(cx, cy, LANDING, LANDING));
    }
    for cut in [VIA2, VIA3, VIA4] {
        for dx in [-STACK_PITCH / 2, STACK_PITCH / 2] {
            for dy in [-STACK_PITCH / 2, STACK_PITCH / 2] {
                cell.add(cut, Rect::centred(cx + dx, cy + dy, pdk::VIA_SIZE, pdk::VIA_SIZE));
            }
        }
    }
}

/// A cap_cmim whose Cmim rectangle runs from (0, 0) to (w, l), in nanometres
pub fn draw(w: i64, l: i64) -> Result<Mim> {
    check(w, l)?;
    let mut cell = Cell::new("mim");
    let margin = pdk::METAL5_ENCLOSES_MIM;

    // Plates and the Vmim grid
    cell.add(MIM, Rect::new(0, 0, w, l));
    cell.add(METAL5, Rect::new(-margin, -margin, w + margin, l + margin));
    let (x_first, columns) = vmim_row(w);
    let (y_first, rows) = vmim_row(l);
    let pitch = pdk::VMIM_SIZE + pdk::VMIM_SPACE;
    for i in 0..columns {
        for j in 0..rows {
            let (x, y) = (x_first + i * pitch, y_first + j * pitch);
            cell.add(VMIM, Rect::new(x, y, x + pdk::VMIM_SIZE, y + pdk::VMIM_SIZE));
        }
    }
    let (plate_x0, plate_x1) = top_plate(x_first, columns);
    let (plate_y0, plate_y1) = top_plate(y_first, rows);
    cell.add(TOPMETAL1, Rect::new(plate_x0, plate_y0, plate_x1, plate_y1));

    // Top plate: a TopMetal1 column down the left to a row of TopVia1 on the island
    let bottom_edge = -(margin + ISLAND_SPACE + ISLAND_HEIGHT);
    let left = -margin;
    let reach = w + 2 * margin - ISLAND_SPACE - LANDING + TOPMETAL1_OVERHANG;
    let cuts = ((reach - 2 * pdk::TOPMETAL1_ENCLOSES_TOPVIA1 + pdk::TOPVIA1_SPACE) / TOPVIA1_PITCH).clamp(TOPVIA1_MIN, TOPVIA1_MAX);
    let column = cuts * TOPVIA1_PITCH - pdk::TOPVIA1_SPACE + 2 * pdk::TOPMETAL1_ENCLOSES_TOPVIA1;
    cell.add(TOPMETAL1, Rect::new(left, bottom_edge, left + column, plate_y0 + pdk::TOPMETAL1_WIDTH_MIN));
    let island = Rect::new(left + TOPMETAL1_OVERHANG, bottom_edge, left + column - TOPMETAL1_OVERHANG, bottom_edge + ISLAND_HEIGHT);
    cell.add(METAL5, island);
    let via_y = bottom_edge + pdk::TOPMETAL1_ENCLOSES_TOPVIA1;
    for k in 0..cuts {
        let x = left + pdk::TOPMETAL1_ENCLOSES_TOPVIA1 + k * TOPVIA1_PITCH;
        cell.add(TOPVIA1, Rect::new(x, via_y, x + pdk::TOPVIA1_SIZE, via_y + pdk::TOPVIA1_SIZE));
    }
    let top = (left + column / 2, bottom_edge + LANDING / 2);
    stack(&mut cell, top.0, top.1);

    // Bottom plate: a Metal5 neck from the plate's lower margin on the right, and past the
    // plate where a small capacitor leaves no room beside the island
    let right = (w + margin).max(island.x1 + ISLAND_SPACE + LANDING);
    cell.add(METAL5, Rect::new(right - LANDING, bottom_edge, right, 0));
    let bottom = (right - LANDING / 2, top.1);
    stack(&mut cell, bottom.0, bottom.1);

    Ok(Mim { cell, top, bottom })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn on(cell: &Cell, layer: crate::geom::Layer) -> Vec<Rect> {
        cell.on(layer).copied().collect()
    }

    // 11.55 um: nine Vmim cuts a side from 0.525 um, TopMetal1 from 0.105 to 11.445 um, and
    // the TopVia1 row capped at eight cuts over a column of 17 * 0.42 = 7.14 um
    #[test]
    fn default_side_by_hand() {
        let mim = draw(11_550, 11_550).unwrap();
        assert_eq!(on(&mim.cell, MIM), vec![Rect::new(0, 0, 11_550, 11_550)]);
        let cuts = on(&mim.cell, VMIM);
        assert_eq!(cuts.len(), 81);
        assert_eq!(cuts[0], Rect::new(525, 525, 945, 945));
        assert_eq!(on(&mim.cell, TOPMETAL1)[0], Rect::new(105, 105, 11_445, 11_445));
        assert_eq!(on(&mim.cell, TOPVIA1).len(), 8);
        assert_eq!(on(&mim.cell, TOPMETAL1)[1], Rect::new(-600, -1780, 6540, 1745));
        assert_eq!(mim.top, (2970, -1430));
        assert_eq!(mim.bottom, (11_800, -1430));
        assert_eq!(on(&mim.cell, VIA4).len(), 8);
    }

    // 1.145 um: one Vmim cut at 0.36 um, TopMetal1 widened to TM1.a about it, two TopVia1
    // and the bottom plate's stack set out past the plate
    #[test]
    fn least_side_by_hand() {
        let mim = draw(1145, 1145).unwrap();
        assert_eq!(on(&mim.cell, VMIM), vec![Rect::new(360, 360, 780, 780)]);
        assert_eq!(on(&mim.cell, TOPMETAL1)[0], Rect::new(-250, -250, 1390, 1390));
        assert_eq!(on(&mim.cell, TOPVIA1).len(), 2);
        assert_eq!(mim.top, (450, -1430));
        assert_eq!(mim.bottom, (1770, -1430));
    }

    // The cut counts follow each side, in either order
    #[test]
    fn unequal_sides_in_both_orders() {
        for (w, l, columns, rows) in [(2000, 5000, 1, 4), (5000, 2000, 4, 1)] {
            let mim = draw(w, l).unwrap();
            assert_eq!(on(&mim.cell, MIM), vec![Rect::new(0, 0, w, l)]);
            let cuts = on(&mim.cell, VMIM);
            let xs: std::collections::BTreeSet<i64> = cuts.iter().map(|c| c.x0).collect();
            let ys: std::collections::BTreeSet<i64> = cuts.iter().map(|c| c.y0).collect();
            assert_eq!((xs.len(), ys.len()), (columns, rows), "{w} by {l}");
        }
    }

    #[test]
    fn sides_outside_the_rules_are_refused() {
        for (w, l, phrase) in [
            (1140, 1140, "MIM.f"),
            (1135, 2000, "MIM.a"),
            (2000, 1135, "MIM.a"),
            (11_552, 11_550, "grid"),
            (75_005, 75_000, "MIM.g"),
        ] {
            let err = draw(w, l).unwrap_err().to_string();
            assert!(err.contains(phrase), "{w} by {l}: {err}");
        }
        assert!(draw(1140, 1145).is_ok());
        assert!(draw(75_000, 75_000).is_ok());
    }
}
