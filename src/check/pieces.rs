//! Piece count of each chain of the feedback network, which LVS cannot see because it adds
//! up the lengths of series rppd pieces. A piece is a group of touching PolyRes rectangles
//! and its terminals are the nets of the GatPoly heads that touch it. Each chain is walked
//! from the net labelled with its top net to the one labelled with its far end through
//! pieces only, and the count must equal the pieces that the design file lists for it.

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;

use anyhow::{anyhow, Result};
use serde::Deserialize;

use super::gds::{point_um, FlatCell};
use super::nets::{join, same_layer, Nets, UnionFind};
use super::Outcome;
use crate::geom::Rect;
use crate::pdk::{GATPOLY, POLYRES};
use crate::size::circuit::{Cell, Resistor};

const NAME: &str = "pieces";

/// One chain of the design file, from its top net to its far end
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Chain {
    pub name: String,
    pub top: String,
    pub far: String,
    pub pieces: usize,
}

#[derive(Deserialize)]
struct DesignFile {
    resistors: Vec<Resistor>,
}

/// The chains of tia_fb in the design file, by name.
pub fn chains(path: &Path) -> Result<Vec<Chain>> {
    let text = fs::read_to_string(path).map_err(|e| anyhow!("{}: cannot read the design file ({e})", path.display()))?;
    let file: DesignFile = serde_json::from_str(&text).map_err(|e| anyhow!("{}: not a design file ({e})", path.display()))?;
    let mut lists: BTreeMap<String, Vec<Resistor>> = BTreeMap::new();
    for resistor in file.resistors.into_iter().filter(|r| r.cell == Cell::TiaFb) {
        if let Some(chain) = resistor.chain.clone() {
            lists.entry(chain).or_default().push(resistor);
        }
    }
    let chains = lists.into_iter().map(|(name, list)| Chain { top: list[0].plus.clone(), far: list[list.len() - 1].minus.clone(), pieces: list.len(), name });
    Ok(chains.collect())
}

/// A piece with exactly two head nets
struct Piece {
    extent: Rect,
    nets: [usize; 2],
}

pub fn check(cell: &FlatCell, chains: &[Chain]) -> Outcome {
    if chains.is_empty() {
        return Outcome::fail(NAME, "the design file lists no chain of tia_fb".to_string());
    }
    let bodies: Vec<(usize, Rect)> = cell.on(POLYRES).iter().copied().enumerate().collect();
    if bodies.is_empty() {
        return Outcome::fail(NAME, "no rppd pieces (no PolyRes shapes)".to_string());
    }

    // Pieces and the nets of their heads
    let nets = Nets::extract(cell);
    let mut uf = UnionFind::new(bodies.len());
    join(&mut uf, &bodies, &bodies, same_layer);
    let mut groups: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for (k, body) in &bodies {
        groups.entry(uf.find(*k)).or_default().push(*body);
    }
    let mut pieces = Vec::new();
    let mut shorted = 0;
    let mut problems = Vec::new();
    for rects in groups.into_values() {
        let extent = rects.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        let heads: Vec<usize> = cell.on(GATPOLY).iter().filter(|g| rects.iter().any(|r| r.touches(g))).filter_map(|g| nets.net_over(GATPOLY, g)).collect();
        let distinct: Vec<usize> = heads.iter().copied().collect::<BTreeSet<_>>().into_iter().collect();
        match distinct[..] {
            [a, b] => pieces.push(Piece { extent, nets: [a, b] }),
            [_] if heads.len() >= 2 => shorted += 1,
            _ => problems.push(format!("the piece at {} has {}", point_um(extent.centre()), several(distinct.len(), "head net", "head nets"))),
        }
    }

    // Walks
    let mut walked = BTreeSet::new();
    let mut counts = Vec::new();
    for chain in chains {
        match walk(&nets, &pieces, chain) {
            Ok(path) if path.len() == chain.pieces => {
                counts.push(format!("{} {} from {} to {}", chain.name, several(path.len(), "piece", "pieces"), chain.top, chain.far));
                walked.extend(path);
            }
            Ok(path) => {
                problems.push(format!("{} has {} drawn from {} to {} against {} designed", chain.name, several(path.len(), "piece", "pieces"), chain.top, chain.far, chain.pieces));
                walked.extend(path);
            }
            Err(reason) => problems.push(format!("{}: {reason}", chain.name)),
        }
    }
    // The pieces of a failed walk are not counted again as strays
    let stray = pieces.len() - walked.len();
    if stray > 0 && problems.is_empty() {
        problems.push(format!("{stray} of {} pieces lie on no chain of the design file", pieces.len()));
    }

    if problems.is_empty() {
        Outcome::pass(NAME, format!("{} as designed, and {} with shorted heads", counts.join(", "), several(shorted, "dummy", "dummies")))
    } else {
        Outcome::fail(NAME, problems.join("; "))
    }
}

/// The pieces from the chain's top net to its far end, in order.
fn walk(nets: &Nets, pieces: &[Piece], chain: &Chain) -> Result<Vec<usize>, String> {
    for label in [&chain.top, &chain.far] {
        if !nets.labelled(label) {
            return Err(format!("no label {label} on Metal1, Metal2 or Metal3"));
        }
    }
    let named = |net: usize, name: &str| nets.names(net).contains(&name);
    let Some(mut net) = pieces.iter().flat_map(|p| p.nets).find(|&n| named(n, &chain.top)) else {
        return Err(format!("no piece reaches {}", chain.top));
    };
    let mut path: Vec<usize> = Vec::new();
    while !named(net, &chain.far) {
        let next: Vec<usize> = (0..pieces.len()).filter(|&k| pieces[k].nets.contains(&net) && path.last() != Some(&k)).collect();
        let after = match path.last() {
            Some(&k) => format!("after {}, at the piece at {}", several(path.len(), "piece", "pieces"), point_um(pieces[k].extent.centre())),
            None => format!("at {}", chain.top),
        };
        match next[..] {
            [] => return Err(format!("the walk from {} ends {after}, short of {}", chain.top, chain.far)),
            [k] => {
                path.push(k);
                net = if pieces[k].nets[0] == net { pieces[k].nets[1] } else { pieces[k].nets[0] };
            }
            _ => return Err(format!("the walk from {} branches into {} pieces {after}", chain.top, next.len())),
        }
    }
    Ok(path)
}

fn several(count: usize, one: &str, many: &str) -> String {
    format!("{count} {}", if count == 1 { one } else { many })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::gds::Text;
    use crate::pdk::{self, CONT, METAL1};

    const PITCH: i64 = 1200;

    fn chain(pieces: usize) -> Vec<Chain> {
        vec![Chain { name: "r1a".to_string(), top: "outp".to_string(), far: "xa".to_string(), pieces }]
    }

    /// A head at (x, y) with a contact and a Metal1 pad, labelled
    fn port(cell: &mut FlatCell, x: i64, y: i64, name: &str) {
        cell.add(GATPOLY, Rect::new(x, y, x + 500, y + 200));
        cell.add(CONT, Rect::new(x + 170, y + 20, x + 330, y + 180));
        cell.add(METAL1, Rect::new(x + 100, y, x + 400, y + 200));
        cell.texts.push(Text { layer: pdk::text_layer(METAL1), text: name.to_string(), x: x + 250, y: y + 100 });
    }

    /// A column of pieces at x, each 1 um long, whose joints share one head
    fn column(cell: &mut FlatCell, x: i64, count: usize, top: &str, far: &str) {
        for k in 0..=count as i64 {
            cell.add(GATPOLY, Rect::new(x, k * PITCH, x + 500, k * PITCH + 200));
            if k < count as i64 {
                cell.add(POLYRES, Rect::new(x, k * PITCH + 200, x + 500, (k + 1) * PITCH));
            }
        }
        port(cell, x, 0, top);
        port(cell, x, count as i64 * PITCH, far);
    }

    /// A two-piece chain from outp to xa and a dummy whose heads are joined in GatPoly
    fn two_pieces() -> FlatCell {
        let mut cell = FlatCell::default();
        column(&mut cell, 0, 2, "outp", "xa");
        cell.add(POLYRES, Rect::new(3000, 200, 3500, 1200));
        for r in [Rect::new(3000, 0, 3800, 200), Rect::new(3000, 1200, 3800, 1400), Rect::new(3600, 0, 3800, 1400)] {
            cell.add(GATPOLY, r);
        }
        cell
    }

    fn failure(cell: &FlatCell, chains: &[Chain]) -> String {
        let outcome = check(cell, chains);
        assert!(!outcome.passed, "{outcome:?}");
        outcome.detail
    }

    #[test]
    fn two_piece_chain_is_counted() {
        let outcome = check(&two_pieces(), &chain(2));
        assert!(outcome.passed, "{outcome:?}");
        assert_eq!(outcome.detail, "r1a 2 pieces from outp to xa as designed, and 1 dummy with shorted heads");
        let detail = failure(&two_pieces(), &chain(3));
        assert_eq!(detail, "r1a has 2 pieces drawn from outp to xa against 3 designed");
    }

    #[test]
    fn branch_fails() {
        let mut cell = two_pieces();
        cell.add(POLYRES, Rect::new(500, PITCH + 50, 1500, PITCH + 150));
        cell.add(GATPOLY, Rect::new(1500, PITCH, 1700, PITCH + 200));
        let detail = failure(&cell, &chain(2));
        assert!(detail.contains("r1a: the walk from outp branches into 2 pieces after 1 piece"), "{detail}");
    }

    #[test]
    fn dead_end_fails() {
        let mut cell = FlatCell::default();
        column(&mut cell, 0, 2, "outp", "n1");
        port(&mut cell, 5000, 0, "xa");
        let detail = failure(&cell, &chain(2));
        assert!(detail.contains("r1a: the walk from outp ends after 2 pieces") && detail.contains("short of xa"), "{detail}");
    }

    #[test]
    fn piece_with_three_heads_fails() {
        let mut cell = two_pieces();
        cell.add(GATPOLY, Rect::new(500, 600, 700, 800));
        let detail = failure(&cell, &chain(2));
        assert!(detail.contains("the piece at (0.25, 0.7) um has 3 head nets"), "{detail}");
    }

    #[test]
    fn missing_label_fails() {
        let mut cell = two_pieces();
        cell.texts.retain(|t| t.text != "outp");
        assert_eq!(failure(&cell, &chain(2)), "r1a: no label outp on Metal1, Metal2 or Metal3");
    }

    #[test]
    fn chain_missing_from_the_design_fails() {
        let mut cell = two_pieces();
        column(&mut cell, 8000, 2, "fbp", "inn");
        assert_eq!(failure(&cell, &chain(2)), "2 of 4 pieces lie on no chain of the design file");
        assert_eq!(failure(&cell, &[]), "the design file lists no chain of tia_fb");
        assert!(!check(&FlatCell::default(), &chain(2)).passed);
    }
}
