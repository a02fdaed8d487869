//! Our own device generators and cells, drawn as rectangles on the kit's layers and
//! written to GDS through gds21. No kit cell or PCell output is used.

pub mod band;
pub mod gds;
pub mod mos;
pub mod ring;
pub mod rppd;
pub mod iref;
pub mod mim;
pub mod tia;
pub mod tia_core;
pub mod tia_fb;
pub mod tia_input;

use anyhow::{anyhow, Result};

use crate::geom::{Layer, Rect};
use crate::pdk;

/// Thick oxide reaches this far past a cell's outer ring
pub const OXIDE_MARGIN: i64 = pdk::TGO_ENCLOSES_ACTIV + 30;

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A placed copy of another cell: its origin, whether it is reflected about the x axis
/// before the move, and its box in the parent's coordinates
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub x: i64,
    pub y: i64,
    pub reflected: bool,
    pub bbox: Rect,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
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
        self.instances.extend(other.instances);
    }

    /// `child` placed with its origin at (x, y), reflected about the x axis first if asked
    pub fn place(&mut self, child: &Cell, x: i64, y: i64, reflected: bool) {
        let bbox = child.bbox().expect("a placed cell has shapes");
        let bbox = if reflected { bbox.mirrored_y() } else { bbox };
        self.instances.push(Instance { cell: child.name.clone(), x, y, reflected, bbox: bbox.shifted(x, y) });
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
        // a move keeps the order of two points above each other, a mirror swaps it
        let point = |x: i64, y: i64| f(Rect::new(x, y, x, y)).centre();
        let instances = self
            .instances
            .iter()
            .map(|i| {
                let (x, y) = point(i.x, i.y);
                let flipped = point(i.x, i.y + 1000).1 < y;
                Instance { x, y, reflected: i.reflected != flipped, bbox: f(i.bbox), ..i.clone() }
            })
            .collect();
        Cell { name: self.name.clone(), shapes, labels, instances }
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|(_, r)| *r).chain(self.instances.iter().map(|i| i.bbox)).reduce(|a, b| a.union(&b))
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |(l, _)| *l == layer).map(|(_, r)| r)
    }

    /// The pins of the cell: the name of each port, its metal and its pin shape
    pub fn pins(&self) -> Vec<(String, Layer, Rect)> {
        let mut found = Vec::new();
        for label in &self.labels {
            if label.layer.datatype != pdk::TEXT_DATATYPE {
                continue;
            }
            let pin = Layer::new(label.layer.number, pdk::PIN_DATATYPE);
            if let Some(r) = self.on(pin).find(|r| r.contains(label.x, label.y)) {
                found.push((label.text.clone(), Layer::new(label.layer.number, 0), *r));
            }
        }
        found
    }

    /// The metal and the pin shape of one port
    pub fn port(&self, net: &str) -> Result<(Layer, Rect)> {
        self.pins().into_iter().find(|(n, _, _)| n == net).map(|(_, layer, r)| (layer, r)).ok_or_else(|| anyhow!("{} has no pin {net}", self.name))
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
