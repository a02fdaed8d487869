//! Our own device generators and cells, drawn as rectangles on the kit's layers and
//! written to GDS through gds21. No kit cell or PCell output is used.

pub mod band;
pub mod gds;
pub mod mos;
pub mod ring;
pub mod rppd;
pub mod iref;
pub mod mim;
pub mod tia_fb;
pub mod tia_input;

use crate::geom::{Layer, Rect};
use crate::pdk;

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        debug_assert!(rect.width() > 0 && rect.height() > 0, "empty {rect:?} on {layer}");
        self.shapes.push((layer, rect));
    }

    pub fn extend(&mut self, other: Cell) {
        self.shapes.extend(other.shapes);
        self.labels.extend(other.labels);
    }

    /// A port: a pin shape on the metal's pin datatype and a text at its centre.
    pub fn pin(&mut self, metal: Layer, rect: Rect, name: &str) {
        self.add(pdk::pin_layer(metal), rect);
        let (x, y) = rect.centre();
        self.labels.push(Label { layer: pdk::text_layer(metal), text: name.to_string(), x, y });
    }

    /// The same cell with every shape and label moved by `f`, such as a shift or a mirror
    pub fn transformed(&self, f: impl Fn(Rect) -> Rect) -> Cell {
        let shapes = self.shapes.iter().map(|(layer, r)| (*layer, f(*r))).collect();
        let labels = self
            .labels
            .iter()
            .map(|label| {
                let (x, y) = f(Rect::new(label.x, label.y, label.x, label.y)).centre();
                Label { x, y, ..label.clone() }
            })
            .collect();
        Cell { name: self.name.clone(), shapes, labels }
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b))
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |(l, _)| *l == layer).map(|(_, r)| r)
    }
}

/// A via stack cut between two metals, with the endcap enclosure on every side.
pub fn via(cell: &mut Cell, cut: Layer, below: Layer, above: Layer, cx: i64, cy: i64) {
    let cut_rect = Rect::centred(cx, cy, pdk::VIA_SIZE, pdk::VIA_SIZE);
    let pad = cut_rect.grown(pdk::METAL_ENDCAP);
    cell.add(cut, cut_rect);
    cell.add(below, pad);
    cell.add(above, pad);
}
