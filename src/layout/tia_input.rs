//! The PMOS input pair M1a and M1b as a common-centroid array. Two rows of fingers share
//! their diffusion in pairs that share a drain, so each row reads A B B A ... with the
//! lower row its complement, and a dummy finger closes each row end. The drains and the
//! tail are collected on Metal2 in the channel between the rows, the gates on Metal2
//! above and below, and Metal3 columns at the sides join the two halves of each net.
//! An n+ ring and n+ islands under the tail straps in the channel tie the n-well to the
//! tail, and a closed p+ ring around it all ties vss.

use anyhow::{bail, Result};

use crate::geom::Rect;
use crate::layout::mos::{Row, STRAP_WIDTH};
use crate::layout::ring::{self, Tie};
use crate::layout::{via, Cell};
use crate::pdk::{self, ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, THICKGATEOX, VIA1, VIA2};

pub const CELL: &str = "tia_input";
pub const PORTS: [&str; 6] = ["inp", "inn", "xa", "xb", "tail", "vss"];

/// Fingers of each device, and one finger's width and length, in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PairSize {
    pub fingers: u32,
    pub w: i64,
    pub l: i64,
}

impl Default for PairSize {
    fn default() -> Self {
        PairSize { fingers: 16, w: 5000, l: 500 }
    }
}

impl PairSize {
    /// The pair of a sized input device, on the 5 nm grid
    pub fn of(device: &crate::size::circuit::Geometry) -> PairSize {
        PairSize { fingers: device.fingers, w: (device.finger_width * 1e9).round() as i64, l: (device.l * 1e9).round() as i64 }
    }

    pub fn check(&self) -> Result<()> {
        if self.fingers == 0 || !self.fingers.is_multiple_of(4) || self.fingers > 64 {
            bail!("--fingers must be a multiple of 4 from 4 to 64 (two rows of drain-sharing pairs), not {}", self.fingers);
        }
        if !(300..=20_000).contains(&self.w) {
            bail!("--w must lie between 0.3u and 20u, not {}u", crate::geom::um(self.w));
        }
        if !(pdk::HV_PMOS_L_MIN..=pdk::MOS_L_MAX).contains(&self.l) {
            bail!("--l must lie between 0.4u and 10u for {}, not {}u", pdk::HV_PMOS, crate::geom::um(self.l));
        }
        if self.w % pdk::GRID != 0 || self.l % pdk::GRID != 0 {
            bail!("--w and --l must be multiples of the {} nm grid", pdk::GRID);
        }
        Ok(())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Device {
    A,
    B,
}

/// The device of each drain-sharing pair in a row; the lower row is the complement.
pub fn pattern(pairs: usize, upper: bool) -> Vec<Device> {
    (0..pairs)
        .map(|k| {
            let a = matches!(k % 4, 0 | 3);
            if a == upper {
                Device::A
            } else {
                Device::B
            }
        })
        .collect()
}

// Channel between the rows, measured from its centre line
const BUS_WIDTH: i64 = 500;
const BUS_SPACE: i64 = 400;
const TAIL_WIDTH: i64 = 700;
const CHANNEL_EDGE: i64 = 450;

// Gate side of a row, measured from the active edge
const HEAD_Y0: i64 = 230;
const HEAD_Y1: i64 = 530;
const GATE_CONT_Y0: i64 = 300;
const NEAR_BUS: i64 = 1150;
const FAR_BUS: i64 = 2050;
const PSD_PAST_HEADS: i64 = 70;

// Metal3 columns at the sides, measured from the active edge outwards
const COLUMN_WIDTH: i64 = 500;
const INNER_COLUMN: i64 = 550;
const OUTER_COLUMN: i64 = 1350;

const RING_MARGIN: i64 = 500;
const TIE_ISLAND: i64 = 400;

pub fn draw(size: &PairSize) -> Result<Cell> {
    size.check()?;
    let mut cell = Cell::new(CELL);
    let pairs = size.fingers as usize / 2;
    let row = Row { gates: size.fingers as usize + 2, w: size.w, l: size.l };
    let geometry = row.draw();
    let width = geometry.activ.x1;

    // Channel buses, y centres
    let tail_y = 0;
    let far_drain = TAIL_WIDTH / 2 + BUS_SPACE + BUS_WIDTH / 2;
    let near_drain = far_drain + BUS_WIDTH + BUS_SPACE;
    let row_y = near_drain + BUS_WIDTH / 2 + CHANNEL_EDGE;
    let top = row_y + size.w;

    let gate_near = top + NEAR_BUS;
    let gate_far = top + FAR_BUS;

    // Each half: +1 is the upper row, -1 the lower row drawn mirrored
    for sign in [1i64, -1] {
        let upper = sign == 1;
        let flip = |r: Rect| if upper { r } else { r.mirrored_y() };
        let devices = pattern(pairs, upper);
        // In the upper row A drains use the near bus, in the lower row B drains do,
        // so both devices see the same strap lengths.
        let near_device = if upper { Device::A } else { Device::B };

        for (layer, r) in &geometry.cell.shapes {
            cell.add(*layer, flip(r.shifted(0, row_y)));
        }

        // Gate heads: one poly bar over each drain-sharing pair, one head on each dummy
        let last = row.gates - 1;
        let mut heads = vec![(geometry.gate_x[0], None)];
        for (k, device) in devices.iter().enumerate() {
            let left = geometry.gate_x[2 * k + 1];
            let right = geometry.gate_x[2 * k + 2];
            heads.push(((left.0, right.1), Some(*device)));
        }
        heads.push((geometry.gate_x[last], None));
        for &(x0, x1) in &geometry.gate_x {
            cell.add(GATPOLY, flip(Rect::new(x0, top, x1, top + HEAD_Y1)));
        }
        for ((x0, x1), device) in heads {
            let cx = pdk::on_grid((x0 + x1) / 2);
            cell.add(GATPOLY, flip(Rect::new(x0, top + HEAD_Y0, x1, top + HEAD_Y1)));
            let contact = Rect::new(cx - pdk::CONT_SIZE / 2, top + GATE_CONT_Y0, cx + pdk::CONT_SIZE / 2, top + GATE_CONT_Y0 + pdk::CONT_SIZE);
            cell.add(CONT, flip(contact));
            let pad = Rect::new(cx - STRAP_WIDTH / 2, contact.y0 - pdk::METAL_ENDCAP, cx + STRAP_WIDTH / 2, contact.y1 + pdk::METAL_ENDCAP);
            cell.add(METAL1, flip(pad));
            match device {
                // A dummy's gate joins its outer diffusion, which is tail
                None => {
                    let outer = if x0 == geometry.gate_x[0].0 { geometry.diffusion_x[0] } else { *geometry.diffusion_x.last().unwrap() };
                    let strap_top = Rect::new(outer - STRAP_WIDTH / 2, row_y + geometry.contact_y.0, outer + STRAP_WIDTH / 2, pad.y1);
                    cell.add(METAL1, flip(strap_top));
                    cell.add(METAL1, flip(Rect::new(pad.x0.min(strap_top.x0), pad.y0, pad.x1.max(strap_top.x1), pad.y1)));
                }
                Some(device) => {
                    // The upper row's near gate bus is inp, the lower row's is inn
                    let near = (device == Device::A) == upper;
                    let bus_y = if near { gate_near } else { gate_far };
                    let jumper = Rect::new(pad.x0, pad.y0, pad.x1, bus_y + pdk::VIA_SIZE / 2 + pdk::METAL_ENDCAP);
                    cell.add(METAL1, flip(jumper));
                    via(&mut cell, VIA1, METAL1, METAL2, cx, sign * bus_y);
                }
            }
        }

        // Straps into the channel: drains to their bus, tail through to the tail bus
        for (j, &x) in geometry.diffusion_x.iter().enumerate() {
            let strap_x = (x - STRAP_WIDTH / 2, x + STRAP_WIDTH / 2);
            let contact_bottom = row_y + geometry.contact_y.0 - pdk::METAL_ENDCAP;
            let drain = j % 2 == 0 && j != 0 && j != row.gates;
            let bus_y = if drain {
                let device = devices[j / 2 - 1];
                if device == near_device {
                    near_drain
                } else {
                    far_drain
                }
            } else {
                tail_y
            };
            let end = bus_y - pdk::VIA_SIZE / 2 - pdk::METAL_ENDCAP;
            cell.add(METAL1, flip(Rect::new(strap_x.0, end, strap_x.1, contact_bottom)));
            // Both rows' tail straps meet on the tail bus, which needs one via, and each
            // also ties the well through an n+ island in the channel. Without the islands a
            // wide finger leaves the middle of the array more than 20 um from a well tie (LU.a).
            if drain || upper {
                via(&mut cell, VIA1, METAL1, METAL2, x, sign * bus_y);
            }
            if !drain && upper {
                cell.add(ACTIV, Rect::centred(x, tail_y, TIE_ISLAND, TIE_ISLAND));
                cell.add(CONT, Rect::centred(x, tail_y, pdk::CONT_SIZE, pdk::CONT_SIZE));
            }
        }
    }

    // Metal2 buses. Each net's bus runs to its Metal3 column on its own side.
    let left_inner = -INNER_COLUMN - COLUMN_WIDTH / 2;
    let left_outer = -OUTER_COLUMN - COLUMN_WIDTH / 2;
    let right_inner = width + INNER_COLUMN + COLUMN_WIDTH / 2;
    let right_outer = width + OUTER_COLUMN + COLUMN_WIDTH / 2;
    let bus = |cell: &mut Cell, y: i64, x0: i64, x1: i64, w: i64| {
        cell.add(METAL2, Rect::new(x0, y - w / 2, x1, y - w / 2 + w));
    };
    let nets: [(&str, Vec<i64>, i64); 4] = [
        ("xa", vec![near_drain, -far_drain], left_inner),
        ("xb", vec![far_drain, -near_drain], right_inner),
        ("inp", vec![gate_near, -gate_far], left_outer),
        ("inn", vec![gate_far, -gate_near], right_outer),
    ];
    let mut columns = Vec::new();
    for (net, ys, column_x) in nets {
        let (x0, x1) = if column_x < 0 { (column_x - COLUMN_WIDTH / 2, width) } else { (0, column_x + COLUMN_WIDTH / 2) };
        for &y in &ys {
            bus(&mut cell, y, x0, x1, BUS_WIDTH);
            via(&mut cell, VIA2, METAL2, METAL3, column_x, y);
        }
        let column = Rect::new(
            column_x - COLUMN_WIDTH / 2,
            ys.iter().min().unwrap() - BUS_WIDTH / 2,
            column_x + COLUMN_WIDTH / 2,
            ys.iter().max().unwrap() + BUS_WIDTH / 2,
        );
        cell.add(METAL3, column);
        columns.push((net, column));
    }

    // Implant over each row, clear of the n+ islands, then the n+ ring and the well
    let heads_top = top + HEAD_Y1 + PSD_PAST_HEADS;
    debug_assert!(heads_top - top >= pdk::PSD_ENCLOSES_HV_GATE);
    let implant = Rect::new(
        -pdk::PSD_ENCLOSES_PACTIV_NWELL,
        row_y - pdk::PSD_ENCLOSES_HV_GATE,
        width + pdk::PSD_ENCLOSES_PACTIV_NWELL,
        heads_top,
    );
    cell.add(PSD, implant);
    cell.add(PSD, implant.mirrored_y());
    let content = cell.bbox().unwrap();
    let well_ring = content.grown(RING_MARGIN);
    cell.extend(ring::tie_ring(well_ring, Tie::Well));
    let well_ring_outer = well_ring.grown(ring::WIDTH);
    let well = well_ring_outer.grown(pdk::NWELL_ENCLOSES_TIE_TGO);
    cell.add(NWELL, well);

    // The tail bus lands on the n+ ring at both sides
    let ring_centre = (well_ring.x0 - ring::WIDTH / 2, well_ring.x1 + ring::WIDTH / 2);
    bus(&mut cell, tail_y, ring_centre.0 - STRAP_WIDTH / 2, ring_centre.1 + STRAP_WIDTH / 2, TAIL_WIDTH);
    via(&mut cell, VIA1, METAL1, METAL2, ring_centre.0, tail_y);
    via(&mut cell, VIA1, METAL1, METAL2, ring_centre.1, tail_y);

    // Substrate ring outside the well, and thick oxide over everything
    let guard = well.grown(pdk::NWELL_TO_SUBSTRATE_TIE_TGO);
    cell.extend(ring::tie_ring(guard, Tie::Substrate));
    let guard_outer = guard.grown(ring::WIDTH);
    cell.add(THICKGATEOX, guard_outer.grown(crate::layout::OXIDE_MARGIN));

    // Ports
    for (net, column) in columns {
        cell.pin(METAL3, column, net);
    }
    cell.pin(METAL2, Rect::new(-STRAP_WIDTH, tail_y - TAIL_WIDTH / 2, 0, tail_y + TAIL_WIDTH / 2), "tail");
    let bottom_side = ring::sides(guard, ring::WIDTH)[0];
    let (cx, _) = bottom_side.centre();
    cell.pin(METAL1, Rect::new(cx - 1000, bottom_side.y0, cx + 1000, bottom_side.y1), "vss");
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_are_complements_with_equal_counts() {
        for pairs in [2usize, 4, 6, 8, 32] {
            let upper = pattern(pairs, true);
            let lower = pattern(pairs, false);
            for (u, l) in upper.iter().zip(&lower) {
                assert_ne!(u, l);
            }
            assert_eq!(upper.iter().filter(|d| **d == Device::A).count(), pairs / 2);
        }
        assert_eq!(pattern(4, true), vec![Device::A, Device::B, Device::B, Device::A]);
    }

    #[test]
    fn sizes_outside_the_ranges_are_refused() {
        for size in [
            PairSize { fingers: 6, ..Default::default() },
            PairSize { fingers: 0, ..Default::default() },
            PairSize { w: 0, ..Default::default() },
            PairSize { w: -5000, ..Default::default() },
            PairSize { l: 350, ..Default::default() },
            PairSize { l: 503, ..Default::default() },
        ] {
            assert!(draw(&size).is_err(), "{size:?}");
        }
    }

    #[test]
    fn default_cell_has_every_port() {
        let cell = draw(&PairSize::default()).unwrap();
        for port in PORTS {
            assert!(cell.labels.iter().any(|l| l.text == port), "{port}");
        }
        assert!(cell.shapes.iter().all(|(_, r)| [r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % pdk::GRID == 0)));
    }
}
