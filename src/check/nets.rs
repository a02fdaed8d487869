//! Nets from diffusion and GatPoly up to Metal4, found by joining rectangles that overlap
//! or touch and named by the text labels that sit on their metal. Diffusion is Activ
//! outside the gates, cut into pieces by them, so that a transistor's source and drain
//! stay apart and each joins the contacts above it.

use std::collections::{BTreeSet, HashMap};

use super::gds::{FlatCell, Text};
use super::plane::Plane;
use crate::geom::{Layer, Rect};
use crate::pdk::{self, ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, VIA1, VIA2, VIA3};

/// From the bottom up; each layer joins the one below and the one above
pub const STACK: [Layer; 9] = [GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4];
pub const METALS: [Layer; 4] = [METAL1, METAL2, METAL3, METAL4];

/// Diffusion is kept under the key of Activ
pub const DIFFUSION: Layer = ACTIV;

pub struct UnionFind {
    parent: Vec<usize>,
}

impl UnionFind {
    pub fn new(size: usize) -> Self {
        UnionFind { parent: (0..size).collect() }
    }

    pub fn find(&mut self, mut k: usize) -> usize {
        while self.parent[k] != k {
            self.parent[k] = self.parent[self.parent[k]];
            k = self.parent[k];
        }
        k
    }

    pub fn union(&mut self, a: usize, b: usize) {
        let (ra, rb) = (self.find(a), self.find(b));
        if ra != rb {
            self.parent[ra.max(rb)] = ra.min(rb);
        }
    }
}

/// Shapes of one layer form one piece where they overlap or only share an edge
pub fn same_layer(a: &Rect, b: &Rect) -> bool {
    a.touches(b)
}

/// A cut joins the layers around it only where they overlap with area
pub fn across_layers(a: &Rect, b: &Rect) -> bool {
    a.intersection(b).is_some()
}

/// Join every pair of rectangles between two lists of (index, rect) that `connects`.
pub fn join(uf: &mut UnionFind, a: &[(usize, Rect)], b: &[(usize, Rect)], connects: fn(&Rect, &Rect) -> bool) {
    let mut b: Vec<(usize, Rect)> = b.to_vec();
    b.sort_by_key(|(_, r)| r.x0);
    for (ka, ra) in a {
        for (kb, rb) in &b {
            if rb.x0 > ra.x1 {
                break;
            }
            if connects(ra, rb) {
                uf.union(*ka, *kb);
            }
        }
    }
}

/// The text layer of a metal and that metal's drawing layer
pub fn metal_of_text(layer: Layer) -> Option<Layer> {
    METALS.into_iter().find(|m| pdk::text_layer(*m) == layer)
}

pub fn text_layers() -> Vec<Layer> {
    METALS.iter().map(|m| pdk::text_layer(*m)).collect()
}

pub struct Nets {
    rects: HashMap<Layer, Vec<(usize, Rect)>>,
    root: Vec<usize>,
    names: HashMap<usize, BTreeSet<String>>,
    /// Labels that sit on no shape of their metal
    pub floating: Vec<Text>,
}

impl Nets {
    pub fn extract(cell: &FlatCell) -> Nets {
        let mut rects: HashMap<Layer, Vec<(usize, Rect)>> = HashMap::new();
        let mut count = 0;
        for layer in STACK {
            let list = cell.on(layer).iter().map(|r| {
                count += 1;
                (count - 1, *r)
            });
            rects.insert(layer, list.collect());
        }
        let pieces = diffusion(cell);
        let first = count;
        count += pieces.iter().map(Vec::len).sum::<usize>();

        let mut uf = UnionFind::new(count);
        for layer in STACK {
            join(&mut uf, &rects[&layer], &rects[&layer], same_layer);
        }
        for pair in STACK.windows(2) {
            join(&mut uf, &rects[&pair[0]], &rects[&pair[1]], across_layers);
        }

        // Diffusion pieces and the contacts on them
        let mut runs = Vec::new();
        for piece in pieces {
            let start = first + runs.len();
            for run in piece {
                uf.union(start, first + runs.len());
                runs.push((first + runs.len(), run));
            }
        }
        join(&mut uf, &runs, &rects[&CONT], across_layers);
        rects.insert(DIFFUSION, runs);
        let root: Vec<usize> = (0..count).map(|k| uf.find(k)).collect();

        let mut nets = Nets { rects, root, names: HashMap::new(), floating: Vec::new() };
        for text in &cell.texts {
            let Some(metal) = metal_of_text(text.layer) else { continue };
            match nets.net_at(metal, text.x, text.y) {
                Some(net) => {
                    nets.names.entry(net).or_default().insert(text.text.clone());
                }
                None => nets.floating.push(text.clone()),
            }
        }
        nets
    }

    /// The net of a shape on `layer` that holds the point, edges included.
    pub fn net_at(&self, layer: Layer, x: i64, y: i64) -> Option<usize> {
        self.net_over(layer, &Rect::new(x, y, x, y))
    }

    /// The net of a shape on `layer` that holds all of `area`.
    pub fn net_over(&self, layer: Layer, area: &Rect) -> Option<usize> {
        self.rects
            .get(&layer)?
            .iter()
            .find(|(_, r)| r.x0 <= area.x0 && area.x1 <= r.x1 && r.y0 <= area.y0 && area.y1 <= r.y1)
            .map(|(k, _)| self.root[*k])
    }

    pub fn names(&self, net: usize) -> Vec<&str> {
        self.names.get(&net).map(|set| set.iter().map(String::as_str).collect()).unwrap_or_default()
    }

    pub fn labelled(&self, name: &str) -> bool {
        self.names.values().any(|set| set.contains(name))
    }

    /// Why `name` names no net: a label off its metal, or no label at all
    pub fn missing(&self, name: &str) -> String {
        match self.floating.iter().find(|t| t.text == name) {
            Some(t) => format!("the label {name} at {} sits on no {} shape", super::gds::point_um((t.x, t.y)), metal_name(metal_of_text(t.layer).unwrap())),
            None => format!("no label {name} on Metal1 to Metal4"),
        }
    }
}

pub fn metal_name(metal: Layer) -> String {
    match METALS.iter().position(|m| *m == metal) {
        Some(k) => format!("Metal{}", k + 1),
        None => metal.to_string(),
    }
}

/// Pieces of Activ outside GatPoly, each as horizontal runs of the plane's cells
pub fn diffusion(cell: &FlatCell) -> Vec<Vec<Rect>> {
    const A: u16 = 1;
    const G: u16 = 2;
    let activ = cell.on(ACTIV);
    let Some(frame) = activ.iter().copied().reduce(|a, b| a.union(&b)) else {
        return Vec::new();
    };
    let gates: Vec<Rect> = cell.on(GATPOLY).iter().filter_map(|g| g.intersection(&frame)).collect();
    let mut plane = Plane::new(frame, activ.iter().chain(&gates));
    plane.paint(A, activ);
    plane.paint(G, &gates);
    let mut pieces = Vec::new();
    for mut cells in plane.components(|bits| bits & (A | G) == A) {
        cells.sort_unstable();
        let mut runs: Vec<Rect> = Vec::new();
        let mut last: Option<usize> = None;
        for k in cells {
            let r = plane.rect(k);
            match runs.last_mut() {
                Some(run) if last == Some(k - 1) && run.y0 == r.y0 && run.x1 == r.x0 => run.x1 = r.x1,
                _ => runs.push(r),
            }
            last = Some(k);
        }
        pieces.push(runs);
    }
    pieces
}

#[cfg(test)]
mod tests {
    use super::*;

    fn text(metal: Layer, name: &str, x: i64, y: i64) -> Text {
        Text { layer: pdk::text_layer(metal), text: name.to_string(), x, y }
    }

    #[test]
    fn union_find_joins_chains() {
        let mut uf = UnionFind::new(5);
        uf.union(3, 4);
        uf.union(1, 3);
        assert_eq!(uf.find(4), uf.find(1));
        assert_ne!(uf.find(0), uf.find(4));
    }

    #[test]
    fn labels_name_the_stack_they_reach() {
        let mut cell = FlatCell::default();
        // Gate poly, contact, Metal1, via, Metal2, via, Metal3 with label "inp"
        cell.add(GATPOLY, Rect::new(0, 0, 100, 1000));
        cell.add(CONT, Rect::new(20, 900, 80, 960));
        cell.add(METAL1, Rect::new(0, 880, 2000, 980));
        cell.add(VIA1, Rect::new(1900, 900, 1960, 960));
        cell.add(METAL2, Rect::new(1880, 880, 1980, 3000));
        cell.add(VIA2, Rect::new(1900, 2900, 1960, 2960));
        cell.add(METAL3, Rect::new(1880, 2880, 5000, 2980));
        cell.texts.push(text(METAL3, "inp", 4000, 2930));
        // A second gate whose Metal1 only touches the first at an edge
        cell.add(GATPOLY, Rect::new(3000, 0, 3100, 1000));
        cell.add(CONT, Rect::new(3020, 900, 3080, 960));
        cell.add(METAL1, Rect::new(2000, 880, 3100, 980));
        // A third gate on its own net, labelled on Metal2 through a touching via pad
        cell.add(GATPOLY, Rect::new(6000, 0, 6100, 1000));
        cell.add(CONT, Rect::new(6020, 900, 6080, 960));
        cell.add(METAL1, Rect::new(6000, 880, 6100, 980));
        cell.add(VIA1, Rect::new(6020, 900, 6080, 960));
        cell.add(METAL2, Rect::new(6000, 880, 6100, 980));
        cell.texts.push(text(METAL2, "inn", 6050, 930));
        // A label beside every shape
        cell.texts.push(text(METAL1, "tail", 9000, 9000));

        let nets = Nets::extract(&cell);
        let first = nets.net_at(GATPOLY, 50, 500).unwrap();
        let second = nets.net_at(GATPOLY, 3050, 500).unwrap();
        let third = nets.net_at(GATPOLY, 6050, 500).unwrap();
        assert_eq!(first, second);
        assert_eq!(nets.names(first), vec!["inp"]);
        assert_eq!(nets.names(third), vec!["inn"]);
        assert_eq!(nets.floating.len(), 1);
        assert!(nets.labelled("inn") && !nets.labelled("tail"));
    }

    #[test]
    fn a_via_that_only_abuts_its_metal_does_not_join() {
        let mut cell = FlatCell::default();
        cell.add(METAL1, Rect::new(0, 0, 1000, 200));
        cell.add(VIA1, Rect::new(800, 5, 990, 195));
        cell.add(METAL2, Rect::new(990, 0, 2000, 200));
        cell.texts.push(text(METAL2, "inn", 1500, 100));
        let nets = Nets::extract(&cell);
        assert_ne!(nets.net_at(METAL1, 100, 100), nets.net_at(METAL2, 1500, 100));
        cell.add(METAL2, Rect::new(790, 0, 990, 200));
        let nets = Nets::extract(&cell);
        assert_eq!(nets.net_at(METAL1, 100, 100), nets.net_at(METAL2, 1500, 100));
    }

    #[test]
    fn diffusion_does_not_join_gates() {
        let mut cell = FlatCell::default();
        cell.add(pdk::ACTIV, Rect::new(-100, 200, 1100, 800));
        cell.add(GATPOLY, Rect::new(0, 0, 100, 1000));
        cell.add(GATPOLY, Rect::new(900, 0, 1000, 1000));
        let nets = Nets::extract(&cell);
        assert_ne!(nets.net_at(GATPOLY, 50, 500), nets.net_at(GATPOLY, 950, 500));
    }

    /// A source reaches a Metal4 strap through a stack of Via1, Via2 and Via3, the drain a
    /// Metal1 label of its own
    #[test]
    fn diffusion_reaches_metal4_through_the_via_stack() {
        let mut cell = FlatCell::default();
        cell.add(ACTIV, Rect::new(0, 0, 2000, 1000));
        cell.add(GATPOLY, Rect::new(900, -200, 1100, 1200));
        cell.add(CONT, Rect::new(300, 400, 460, 560));
        cell.add(CONT, Rect::new(1500, 400, 1660, 560));
        cell.add(METAL1, Rect::new(200, 300, 600, 700));
        cell.add(METAL1, Rect::new(1400, 300, 1800, 700));
        cell.texts.push(text(METAL1, "gn", 1600, 500));
        for via in [VIA1, VIA2, VIA3] {
            cell.add(via, Rect::new(305, 405, 495, 595));
        }
        for metal in [METAL2, METAL3] {
            cell.add(metal, Rect::new(250, 350, 550, 650));
        }
        cell.add(METAL4, Rect::new(-5000, 350, 550, 650));
        cell.texts.push(text(METAL4, "vss", -4000, 500));

        let nets = Nets::extract(&cell);
        let source = nets.net_at(DIFFUSION, 100, 500).unwrap();
        let drain = nets.net_at(DIFFUSION, 1900, 500).unwrap();
        assert_eq!(nets.names(source), vec!["vss"]);
        assert_eq!(nets.names(drain), vec!["gn"]);
        assert_eq!(nets.net_at(DIFFUSION, 1000, 500), None);
        assert!(nets.floating.is_empty());

        // Without the Via3 cut the strap is a net of its own
        cell.shapes.get_mut(&VIA3).unwrap().clear();
        let nets = Nets::extract(&cell);
        assert!(nets.names(nets.net_at(DIFFUSION, 100, 500).unwrap()).is_empty());
        assert_eq!(nets.missing("gp"), "no label gp on Metal1 to Metal4");
    }

    /// A gate that stops inside its Activ leaves one piece of diffusion around its end
    #[test]
    fn diffusion_around_a_short_gate_is_one_piece() {
        let mut cell = FlatCell::default();
        cell.add(ACTIV, Rect::new(0, 0, 2000, 1000));
        cell.add(GATPOLY, Rect::new(900, -200, 1100, 800));
        let pieces = diffusion(&cell);
        assert_eq!(pieces.len(), 1);
        assert_eq!(pieces[0].iter().map(Rect::area).sum::<i128>(), 2000 * 1000 - 200 * 800);
        let nets = Nets::extract(&cell);
        assert_eq!(nets.net_at(DIFFUSION, 100, 500), nets.net_at(DIFFUSION, 1900, 500));
    }

    #[test]
    fn labels_off_their_metal_are_named() {
        let mut cell = FlatCell::default();
        cell.add(METAL4, Rect::new(0, 0, 1000, 1000));
        cell.texts.push(text(METAL4, "vdd", 5000, 500));
        let nets = Nets::extract(&cell);
        assert_eq!(nets.missing("vdd"), "the label vdd at (5, 0.5) um sits on no Metal4 shape");
        assert!(crate::check::layers().contains(&pdk::text_layer(METAL4)) && crate::check::layers().contains(&VIA3));
    }
}
