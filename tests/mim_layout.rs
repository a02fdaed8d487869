//! The drawn cap_cmim at the default, the least and the greatest side of the sizing, and
//! a scratch library for the kit's DRC and LVS (`cargo test --test mim_layout -- --ignored`).

use std::fs;
use std::path::PathBuf;

use tilesizer::geom::{Layer, Rect};
use tilesizer::layout::mim::{self, Mim};
use tilesizer::layout::{gds, Cell};
use tilesizer::pdk::{self, METAL1, METAL2, METAL3, METAL4, METAL5, MIM, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, VMIM};

const STRAP_WIDTH: i64 = tilesizer::layout::mos::STRAP_WIDTH;
const METAL_AREA_MIN: i128 = 144_000;

/// Shapes of a layer that touch, as groups
fn groups(cell: &Cell, layer: Layer) -> Vec<Vec<Rect>> {
    let mut groups: Vec<Vec<Rect>> = cell.on(layer).map(|r| vec![*r]).collect();
    loop {
        let pair = (0..groups.len()).flat_map(|i| (i + 1..groups.len()).map(move |j| (i, j))).find(|&(i, j)| groups[i].iter().any(|a| groups[j].iter().any(|b| a.touches(b))));
        let Some((i, j)) = pair else { break };
        let moved = groups.remove(j);
        groups[i].extend(moved);
    }
    groups
}

fn holds(group: &[Rect], x: i64, y: i64) -> bool {
    group.iter().any(|r| r.contains(x, y))
}

fn cuts_on(cell: &Cell, cut: Layer, region: &[Rect]) -> usize {
    cell.on(cut).filter(|c| region.iter().any(|r| r.x0 <= c.x0 && c.x1 <= r.x1 && r.y0 <= c.y0 && c.y1 <= r.y1)).count()
}

fn is_sound(w: i64, l: i64) -> Mim {
    let mim = mim::draw(w, l).unwrap();
    let cell = &mim.cell;
    for (layer, r) in &cell.shapes {
        assert!([r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % pdk::GRID == 0), "{layer} {r:?} is off the grid");
    }
    assert_eq!(cell.on(MIM).copied().collect::<Vec<_>>(), vec![Rect::new(0, 0, w, l)]);
    assert_eq!(cell.on(METAL1).count() + cell.on(VIA1).count(), 0, "Metal1 stays free for the cell that places the capacitor");

    // Landings below the capacitor, and nothing lower
    let bottom_edge = mim.top.1 - mim::LANDING / 2;
    assert_eq!(mim.top.1, mim.bottom.1);
    assert!(mim.top.0 < mim.bottom.0 && mim.top.1 + mim::LANDING / 2 < 0);
    assert_eq!(cell.bbox().unwrap().y0, bottom_edge);
    for (x, y) in [mim.top, mim.bottom] {
        let landing = cell.on(METAL2).find(|r| holds(&[**r], x, y)).expect("a Metal2 landing");
        assert!(landing.width() >= STRAP_WIDTH && landing.height() >= STRAP_WIDTH && landing.area() >= METAL_AREA_MIN, "{landing:?}");
        assert_eq!(landing.y0, bottom_edge);
    }

    // Each landing reaches its own plate and not the other
    for metal in [METAL2, METAL3, METAL4] {
        let nets = groups(cell, metal);
        assert_eq!(nets.len(), 2, "{metal}");
        assert!(nets.iter().all(|n| holds(n, mim.top.0, mim.top.1) != holds(n, mim.bottom.0, mim.bottom.1)));
    }
    let metal5 = groups(cell, METAL5);
    assert_eq!(metal5.len(), 2, "the plate and the island");
    let plate = metal5.iter().find(|n| n.iter().any(|r| r.x0 < 0 && r.x1 > w && r.y1 > l)).unwrap();
    let island = metal5.iter().find(|n| !std::ptr::eq(*n, plate)).unwrap();
    assert!(holds(plate, mim.bottom.0, mim.bottom.1) && holds(island, mim.top.0, mim.top.1));
    for a in plate {
        for b in island {
            let gap = (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1);
            assert!(gap >= pdk::METALN_SPACE_WIDE, "{a:?} {b:?}");
        }
    }
    assert!(plate.iter().any(|r| r.x0 <= -pdk::METAL5_ENCLOSES_MIM && r.y0 <= -pdk::METAL5_ENCLOSES_MIM && r.x1 >= w + pdk::METAL5_ENCLOSES_MIM && r.y1 >= l + pdk::METAL5_ENCLOSES_MIM));
    assert_eq!(groups(cell, TOPMETAL1).len(), 1);
    for stack in [plate, island] {
        assert!(cuts_on(cell, VIA4, stack) >= 2);
        assert!(cuts_on(cell, VIA3, stack) >= 2 && cuts_on(cell, VIA2, stack) >= 2);
    }
    assert!(cuts_on(cell, TOPVIA1, island) >= 2 && cuts_on(cell, TOPVIA1, plate) == 0);

    // Vmim inside the Cmim rectangle by MIM.d
    let inner = Rect::new(0, 0, w, l).grown(-pdk::MIM_ENCLOSES_VMIM);
    assert!(cell.on(VMIM).count() >= 1);
    assert!(cell.on(VMIM).all(|c| inner.x0 <= c.x0 && c.x1 <= inner.x1 && inner.y0 <= c.y0 && c.y1 <= inner.y1));
    mim
}

#[test]
fn default_side() {
    let mim = is_sound(11_550, 11_550);
    assert_eq!(mim.cell.bbox().unwrap(), Rect::new(-600, -1780, 12_150, 12_150));
}

// MIM_SIDE_MIN of the sizing is MIM.a's 1.14 um, but a square of 1.14 um holds 1.2996 um2,
// below MIM.f; the least square that the rules allow is 1.145 um
#[test]
fn least_side() {
    let err = mim::draw(1140, 1140).unwrap_err().to_string();
    assert!(err.contains("1.14 um by 1.14 um") && err.contains("MIM.f"), "{err}");
    let mim = is_sound(1145, 1145);
    assert_eq!(mim.cell.bbox().unwrap(), Rect::new(-600, -1780, 2120, 1745));
    is_sound(1140, 1145);
}

#[test]
fn greatest_side() {
    let mim = is_sound(18_300, 18_300);
    assert_eq!(mim.cell.bbox().unwrap(), Rect::new(-600, -1780, 18_900, 18_900));
}

#[test]
fn refused_sides() {
    for (w, l, phrase) in [(1135, 11_550, "below the least side of 1.14 um (MIM.a)"), (11_550, 11_553, "off the 5 nm grid"), (76_000, 76_000, "MIM.g")] {
        let err = mim::draw(w, l).unwrap_err().to_string();
        assert!(err.contains(phrase), "{w} by {l}: {err}");
    }
}

/// The three sides with their landings as pins, and a schematic, for signoff
#[test]
#[ignore]
fn scratch_library() {
    let dir = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/scratch/mim");
    fs::create_dir_all(&dir).unwrap();
    let mut cells = Vec::new();
    let mut schematic = String::new();
    for (name, side) in [("mim_small", 1145), ("mim_default", 11_550), ("mim_large", 18_300)] {
        let mim = mim::draw(side, side).unwrap();
        let mut cell = mim.cell.clone();
        cell.name = name.to_string();
        for ((x, y), port) in [(mim.top, "plus"), (mim.bottom, "minus")] {
            cell.pin(METAL2, Rect::centred(x, y, mim::LANDING, mim::LANDING), port);
        }
        cells.push(cell);
        let side = tilesizer::geom::um(side);
        schematic.push_str(&format!(".subckt {name} plus minus\nXC1 plus minus cap_cmim w={side}u l={side}u\n.ends\n\n"));
    }
    gds::write(&dir.join("mim.gds"), "mim", &cells).unwrap();
    fs::write(dir.join("cells.spice"), schematic).unwrap();
}
