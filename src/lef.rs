//! The LEF abstract of `tia`, read from the built GDS. Each port of the port table becomes
//! a pin on the metal where the top cell labels it, and every metal that the cell uses is
//! covered by obstructions outside the pin shapes. Nothing is written unless the layout
//! and the port table agree.
//!
//! lef21 writes the text. It puts a semicolon after the macro's name (`MACRO tia ;`), which
//! OpenROAD's LEF reader refuses, so that one line is written as `MACRO tia` instead.

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use anyhow::{anyhow, bail, Result};
use gds21::{GdsElement, GdsLibrary, GdsPoint};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
    LefSymmetry, Unsupported,
};

use crate::check::gds::{self, point_um};
use crate::check::plane::Plane;
use crate::geom::{um, Layer, Rect};
use crate::netlist::{Direction, Port, Role};
use crate::pdk::{self, METAL1, METAL2, METAL3, METAL4};

/// The metals of the kit with their names in the technology LEF
pub const METALS: [(Layer, &str); 7] = [
    (METAL1, "Metal1"),
    (METAL2, "Metal2"),
    (METAL3, "Metal3"),
    (METAL4, "Metal4"),
    (pdk::METAL5, "Metal5"),
    (pdk::TOPMETAL1, "TopMetal1"),
    (pdk::TOPMETAL2, "TopMetal2"),
];

/// One pin of the abstract, at the place of its label
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub port: Port,
    pub metal: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Abstract {
    pub cell: String,
    pub width: i64,
    pub height: i64,
    pub pins: Vec<Pin>,
    /// Rectangles on each metal that cover its shapes outside the pins
    pub obstructions: BTreeMap<Layer, Vec<Rect>>,
}

pub fn metal_name(metal: Layer) -> Option<&'static str> {
    METALS.iter().find(|(m, _)| *m == metal).map(|(_, name)| *name)
}

/// The abstract of `cell` in the GDS file at `path`
pub fn read(path: &Path, cell: &str, table: &[Port]) -> Result<Abstract> {
    let library = gds::read_library(path)?;
    from_library(&library, cell, table).map_err(|e| anyhow!("{}: {e}", path.display()))
}

pub fn from_library(library: &GdsLibrary, cell: &str, table: &[Port]) -> Result<Abstract> {
    let layers = layers_of(library);
    let flat = gds::flatten(library, cell, &layers)?;
    let bbox = flat.bbox().ok_or_else(|| anyhow!("cell {cell} holds no shapes"))?;
    if (bbox.x0, bbox.y0) != (0, 0) {
        bail!("the box of {cell} starts at {}, and the abstract needs it at the origin", point_um((bbox.x0, bbox.y0)));
    }

    let pins = pins(library, cell, table)?;
    for pin in &pins {
        if !covered(&pin.rect, flat.on(pin.metal)) {
            bail!("the pin of {} at {} is not all on {} of {cell}", pin.port.name, point_um(pin.rect.centre()), metal_name(pin.metal).unwrap_or("its metal"));
        }
    }

    let mut obstructions = BTreeMap::new();
    for (metal, _) in METALS {
        let shapes = flat.on(metal);
        if shapes.is_empty() {
            continue;
        }
        let holes: Vec<Rect> = pins.iter().filter(|p| p.metal == metal).map(|p| p.rect).collect();
        obstructions.insert(metal, outside(shapes, &holes));
    }
    Ok(Abstract { cell: cell.to_string(), width: bbox.x1, height: bbox.y1, pins, obstructions })
}

/// Every layer that a shape of the library is drawn on
fn layers_of(library: &GdsLibrary) -> Vec<Layer> {
    let mut layers = BTreeSet::new();
    for s in &library.structs {
        for element in &s.elems {
            match element {
                GdsElement::GdsBoundary(b) => layers.insert(Layer::new(b.layer, b.datatype)),
                GdsElement::GdsBox(b) => layers.insert(Layer::new(b.layer, b.boxtype)),
                GdsElement::GdsPath(p) => layers.insert(Layer::new(p.layer, p.datatype)),
                _ => false,
            };
        }
    }
    layers.into_iter().collect()
}

/// The pins that the top cell labels itself, held against the port table. A label of a
/// placed cell is that cell's own and is not read.
fn pins(library: &GdsLibrary, cell: &str, table: &[Port]) -> Result<Vec<Pin>> {
    let top = library.structs.iter().find(|s| s.name == cell).ok_or_else(|| anyhow!("no cell {cell}"))?;
    let mut labels = Vec::new();
    let mut shapes: Vec<(Layer, Rect)> = Vec::new();
    for element in &top.elems {
        match element {
            GdsElement::GdsTextElem(t) => {
                let at = (t.xy.x as i64, t.xy.y as i64);
                let metal = METALS.iter().map(|(m, _)| *m).find(|m| pdk::text_layer(*m) == Layer::new(t.layer, t.texttype));
                let Some(metal) = metal else {
                    bail!("the label {} at {} is on {}/{}, which is no metal's label layer", t.string, point_um(at), t.layer, t.texttype);
                };
                labels.push((t.string.clone(), metal, at));
            }
            GdsElement::GdsBoundary(b) if b.datatype == pdk::PIN_DATATYPE => shapes.extend(pin_shapes(Layer::new(b.layer, b.datatype), &b.xy)?),
            GdsElement::GdsBox(b) if b.boxtype == pdk::PIN_DATATYPE => shapes.extend(pin_shapes(Layer::new(b.layer, b.boxtype), &b.xy)?),
            _ => {}
        }
    }

    let mut pins = Vec::new();
    for (text, metal, (x, y)) in &labels {
        let Some(port) = table.iter().find(|p| p.name == text) else {
            bail!("{cell} pins {text} at {}, which the port table does not hold", point_um((*x, *y)));
        };
        let under = shapes.iter().find(|(l, r)| *l == pdk::pin_layer(*metal) && r.contains(*x, *y));
        let Some((_, rect)) = under else {
            bail!("the label {text} on {} at {} has no pin shape under it", metal_name(*metal).unwrap_or("?"), point_um((*x, *y)));
        };
        pins.push(Pin { port: *port, metal: *metal, rect: *rect });
    }
    if let Some(port) = table.iter().find(|p| !pins.iter().any(|pin| pin.port.name == p.name)) {
        bail!("{cell} has no pin {}, which the port table holds", port.name);
    }
    pins.sort_by_key(|pin| (table.iter().position(|p| p.name == pin.port.name), pin.metal, pin.rect.y0, pin.rect.x0));
    Ok(pins)
}

fn pin_shapes(layer: Layer, xy: &[GdsPoint]) -> Result<Vec<(Layer, Rect)>> {
    let points: Vec<(i64, i64)> = xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    let rects = gds::decompose(&points).map_err(|e| anyhow!("pin shape on {layer}: {e}"))?;
    Ok(rects.into_iter().map(|r| (layer, r)).collect())
}

/// Whether `rects` cover all of `target`
fn covered(target: &Rect, rects: &[Rect]) -> bool {
    let clipped: Vec<Rect> = rects.iter().filter_map(|r| r.intersection(target)).filter(|r| r.width() > 0 && r.height() > 0).collect();
    let mut plane = Plane::new(*target, &clipped);
    plane.paint(1, &clipped);
    (0..plane.len()).all(|k| plane.bits(k) == 1)
}

/// Rectangles that cover `shapes` where no hole is, merged along rows and then up
fn outside(shapes: &[Rect], holes: &[Rect]) -> Vec<Rect> {
    let frame = shapes.iter().chain(holes).copied().reduce(|a, b| a.union(&b)).expect("a layer with shapes");
    let mut plane = Plane::new(frame, shapes.iter().chain(holes));
    plane.paint(1, shapes);
    plane.paint(2, holes);

    let mut done = Vec::new();
    let mut open: BTreeMap<(usize, usize), usize> = BTreeMap::new();
    for j in 0..=plane.ny() {
        let mut runs = Vec::new();
        if j < plane.ny() {
            let mut i = 0;
            while i < plane.nx() {
                if plane.bits(plane.index(i, j)) != 1 {
                    i += 1;
                    continue;
                }
                let start = i;
                while i < plane.nx() && plane.bits(plane.index(i, j)) == 1 {
                    i += 1;
                }
                runs.push((start, i));
            }
        }
        let closed: Vec<(usize, usize)> = open.keys().filter(|run| !runs.contains(run)).copied().collect();
        for run in closed {
            let j0 = open.remove(&run).expect("an open run");
            done.push(Rect::new(plane.xs[run.0], plane.ys[j0], plane.xs[run.1], plane.ys[j]));
        }
        for run in runs {
            open.entry(run).or_insert(j);
        }
    }
    done.sort_by_key(|r| (r.y0, r.x0, r.y1, r.x1));
    done
}

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(decimal(r.x0), decimal(r.y0)), LefPoint::new(decimal(r.x1), decimal(r.y1))))
}

fn layer_geometries(metal: Layer, rects: &[Rect]) -> LefLayerGeometries {
    let name = metal_name(metal).expect("a metal of the kit");
    LefLayerGeometries { layer_name: name.to_string(), geometries: rects.iter().map(rect).collect(), ..Default::default() }
}

fn direction(d: Direction) -> LefPinDirection {
    match d {
        Direction::Input => LefPinDirection::Input,
        Direction::Output => LefPinDirection::Output { tristate: false },
        Direction::Inout => LefPinDirection::Inout,
    }
}

fn role(r: Role) -> LefPinUse {
    match r {
        Role::Power => LefPinUse::Power,
        Role::Ground => LefPinUse::Ground,
        Role::Analog => LefPinUse::Analog,
        Role::Signal => LefPinUse::Signal,
    }
}

/// The LEF text of the abstract
pub fn text(view: &Abstract) -> Result<String> {
    let mut mac = LefMacro::new(view.cell.clone());
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.foreign = Some(LefForeign { cell_name: view.cell.clone(), pt: Some(LefPoint::new(decimal(0), decimal(0))), orient: Unsupported });
    mac.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    mac.size = Some((decimal(view.width), decimal(view.height)));
    mac.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);

    let mut names: Vec<&str> = Vec::new();
    for pin in &view.pins {
        if !names.contains(&pin.port.name) {
            names.push(pin.port.name);
        }
    }
    for name in names {
        let shapes: Vec<&Pin> = view.pins.iter().filter(|p| p.port.name == name).collect();
        let port = shapes[0].port;
        let ports = shapes.iter().map(|p| LefPort { class: None, layers: vec![layer_geometries(p.metal, &[p.rect])] }).collect();
        mac.pins.push(LefPin { name: name.to_string(), ports, direction: Some(direction(port.direction)), use_: Some(role(port.role)), ..Default::default() });
    }
    mac.obs = view.obstructions.iter().map(|(metal, rects)| layer_geometries(*metal, rects)).collect();

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.macros.push(mac);
    let written = library.to_string().map_err(|e| anyhow!("lef21 cannot write the abstract of {} ({e:?})", view.cell))?;

    let wrong = format!("MACRO {} ; \n", view.cell);
    if !written.contains(&wrong) {
        bail!("lef21 no longer writes the macro line as '{}', so its mend does not apply", wrong.trim_end());
    }
    Ok(written.replacen(&wrong, &format!("MACRO {}\n", view.cell), 1))
}

/// Write the abstract to `path` through a file beside it, so that a failed write leaves
/// the old file whole
pub fn write(path: &Path, view: &Abstract) -> Result<()> {
    crate::netlist::write(path, &text(view)?)
}

/// A line for the user: the size and the pins
pub fn summary(view: &Abstract) -> String {
    let pins: Vec<String> = view.pins.iter().map(|p| format!("{} on {}", p.port.name, metal_name(p.metal).unwrap_or("?"))).collect();
    format!("{} um x {} um, {}", um(view.width), um(view.height), pins.join(", "))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn r(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect::new(x0, y0, x1, y1)
    }

    fn area(rects: &[Rect]) -> i128 {
        rects.iter().map(Rect::area).sum()
    }

    #[test]
    fn obstructions_cover_the_union_once_and_skip_the_holes() {
        // two overlapping bars and a third apart; the overlap is counted once
        let shapes = [r(0, 0, 100, 10), r(50, 0, 60, 80), r(200, 0, 210, 10)];
        let cover = outside(&shapes, &[]);
        assert_eq!(area(&cover), 1000 + 700 + 100);
        for (k, a) in cover.iter().enumerate() {
            assert!(cover[..k].iter().all(|b| a.intersection(b).is_none_or(|i| i.area() == 0)), "{cover:?}");
        }

        // a hole takes its area out and nothing else
        let hole = r(50, 40, 60, 50);
        let cover = outside(&shapes, &[hole]);
        assert_eq!(area(&cover), 1700);
        assert!(cover.iter().all(|c| c.intersection(&hole).is_none_or(|i| i.area() == 0)), "{cover:?}");

        // the same bar cut in two along a row merges back into one rectangle
        assert_eq!(outside(&[r(0, 0, 50, 10), r(50, 0, 100, 10)], &[]), vec![r(0, 0, 100, 10)]);
    }

    #[test]
    fn coverage_misses_a_sliver() {
        let target = r(0, 0, 100, 10);
        assert!(covered(&target, &[r(0, 0, 60, 10), r(60, 0, 100, 10)]));
        assert!(!covered(&target, &[r(0, 0, 60, 10), r(61, 0, 100, 10)]));
        assert!(!covered(&target, &[r(0, 0, 100, 9)]));
        assert!(!covered(&target, &[]));
    }

    #[test]
    fn decimals_are_micrometres_without_trailing_zeros() {
        assert_eq!(decimal(185050).to_string(), "185.05");
        assert_eq!(decimal(5).to_string(), "0.005");
        assert_eq!(decimal(0).to_string(), "0");
        assert_eq!(decimal(-1270).to_string(), "-1.27");
    }
}
