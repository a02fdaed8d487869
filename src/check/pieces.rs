//! Pieces of each resistor chain against the design file, which LVS cannot see because it
//! adds up the lengths of series rppd pieces. A piece is a group of touching PolyRes
//! rectangles and its terminals are the nets of the GatPoly heads that touch it. Each chain
//! is walked from its top net to its far end through pieces only. The count must equal the
//! pieces that the design file lists for it, and each piece must be drawn as long as the
//! resistor at its place in the chain.

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Result};
use serde::Deserialize;

use super::gds::{point_um, FlatCell};
use super::nets::{join, same_layer, Nets, UnionFind};
use super::Outcome;
use crate::geom::{um, Rect};
use crate::pdk::{self, GATPOLY, POLYRES};
use crate::size::circuit::{Cell, Resistor};

/// Largest difference between a drawn and a designed length
pub const TOLERANCE: i64 = pdk::GRID;

/// One resistor of a chain, its length in nanometres
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Designed {
    pub name: String,
    pub l: i64,
    pub bends: u32,
}

/// One chain of the design file, from its top net to its far end. A resistor outside
/// every chain, such as R_s, is a chain of one piece under its own name.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Chain {
    pub name: String,
    pub top: String,
    pub far: String,
    pub pieces: Vec<Designed>,
}

#[derive(Deserialize)]
struct DesignFile {
    resistors: Vec<Resistor>,
}

/// The chains of `cell` in the design file, by name.
pub fn chains(path: &Path, cell: Cell) -> Result<Vec<Chain>> {
    let text = fs::read_to_string(path).map_err(|e| anyhow!("{}: cannot read the design file ({e})", path.display()))?;
    let file: DesignFile = serde_json::from_str(&text).map_err(|e| anyhow!("{}: not a design file ({e})", path.display()))?;
    let mut lists: BTreeMap<String, Vec<Resistor>> = BTreeMap::new();
    for resistor in file.resistors.into_iter().filter(|r| r.cell == cell) {
        let name = resistor.chain.clone().unwrap_or_else(|| resistor.name.clone());
        lists.entry(name).or_default().push(resistor);
    }

    let mut chains = Vec::new();
    for (name, list) in lists {
        for pair in list.windows(2) {
            if pair[0].minus != pair[1].plus {
                bail!("{}: in chain {name}, {} ends on {} but the next resistor, {}, begins on {}", path.display(), pair[0].name, pair[0].minus, pair[1].name, pair[1].plus);
            }
        }
        let mut pieces = Vec::new();
        for r in &list {
            if !(r.l.is_finite() && r.l > 0.0 && r.l < 1.0) {
                bail!("{}: resistor {} has the length {} m", path.display(), r.name, r.l);
            }
            pieces.push(Designed { name: r.name.clone(), l: (r.l * 1e9).round() as i64, bends: r.bends });
        }
        chains.push(Chain { top: list[0].plus.clone(), far: list[list.len() - 1].minus.clone(), pieces, name });
    }
    Ok(chains)
}

/// A piece with exactly two head nets
struct Piece {
    extent: Rect,
    nets: [usize; 2],
    /// Bends and drawn length of each leg, or why they cannot be measured
    shape: Result<(u32, i64), String>,
}

pub fn check(cell: &FlatCell, owner: Cell, chains: &[Chain]) -> Outcome {
    let name = format!("pieces {}", owner.name());
    if chains.is_empty() {
        return Outcome::fail(name, format!("the design file lists no chain of {}", owner.name()));
    }
    let bodies: Vec<(usize, Rect)> = cell.on(POLYRES).iter().copied().enumerate().collect();
    if bodies.is_empty() {
        return Outcome::fail(name, "no rppd pieces (no PolyRes shapes)".to_string());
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
        let heads: Vec<(Rect, usize)> = cell.on(GATPOLY).iter().filter(|g| rects.iter().any(|r| r.touches(g))).filter_map(|g| Some((*g, nets.net_over(GATPOLY, g)?))).collect();
        let distinct: Vec<usize> = heads.iter().map(|(_, net)| *net).collect::<BTreeSet<_>>().into_iter().collect();
        match distinct[..] {
            [a, b] => pieces.push(Piece { extent, nets: [a, b], shape: measure(&rects, &heads, [a, b]) }),
            [_] if heads.len() >= 2 => shorted += 1,
            _ => problems.push(format!("the piece at {} has {}", point_um(extent.centre()), several(distinct.len(), "head net", "head nets"))),
        }
    }

    // Walks
    let mut walked = BTreeSet::new();
    let mut counts = Vec::new();
    for chain in chains {
        let designed = chain.pieces.len();
        match walk(&nets, &pieces, chain) {
            Ok(path) if path.len() == designed => {
                counts.push(format!("{} {} from {} to {}", chain.name, several(designed, "piece", "pieces"), chain.top, chain.far));
                for (k, (&piece, design)) in path.iter().zip(&chain.pieces).enumerate() {
                    let place = format!("{}: piece {} of {designed} ({}) at {}", chain.name, k + 1, design.name, point_um(pieces[piece].extent.centre()));
                    if let Some(problem) = compare(&pieces[piece].shape, design) {
                        problems.push(format!("{place} {problem}"));
                    }
                }
                walked.extend(path);
            }
            Ok(path) => {
                problems.push(format!("{} has {} drawn from {} to {} against {designed} designed", chain.name, several(path.len(), "piece", "pieces"), chain.top, chain.far));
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
        let mut detail = format!("{} as designed, every piece within {TOLERANCE} nm of its designed length", counts.join(", "));
        if shorted > 0 {
            detail += &format!(", and {} with shorted heads", several(shorted, "dummy", "dummies"));
        }
        Outcome::pass(name, detail)
    } else {
        Outcome::fail(name, problems.join("; "))
    }
}

/// A drawn piece against its resistor in the design file, or None where they agree
fn compare(shape: &Result<(u32, i64), String>, design: &Designed) -> Option<String> {
    let (bends, length) = match shape {
        Ok(shape) => *shape,
        Err(reason) => return Some(reason.clone()),
    };
    let folds = |bends: u32| if bends == 0 { "straight".to_string() } else { several(bends as usize, "bend", "bends") };
    if bends != design.bends {
        return Some(format!("is drawn {} against {} designed", folds(bends), folds(design.bends)));
    }
    if (length - design.l).abs() <= TOLERANCE {
        return None;
    }
    let what = if bends == 0 { "is drawn" } else { "has legs drawn" };
    Some(format!("{what} {} um long against {} um designed", um(length), um(design.l)))
}

/// Where a head meets the body, on a line across the current
#[derive(Clone, Copy, Debug)]
struct Edge {
    /// The current runs along y, so the line is horizontal
    along_y: bool,
    at: i64,
    from: i64,
    to: i64,
}

/// The edge shared by a head and a body rectangle that abut, if it has a length
fn edge(head: &Rect, body: &Rect) -> Option<Edge> {
    let (x0, x1) = (head.x0.max(body.x0), head.x1.min(body.x1));
    let (y0, y1) = (head.y0.max(body.y0), head.y1.min(body.y1));
    if y0 == y1 && x0 < x1 {
        Some(Edge { along_y: true, at: y0, from: x0, to: x1 })
    } else if x0 == x1 && y0 < y1 {
        Some(Edge { along_y: false, at: x0, from: y0, to: y1 })
    } else {
        None
    }
}

/// Bends and the length of each leg of a piece, measured between its heads as rppd.rs
/// draws them. A straight piece runs from the edge of one head to the edge of the other.
/// A folded piece has both heads on one line, its legs side by side and a bend of PolyRes
/// one leg width long across their far ends, so each leg is as long as the body reaches
/// beyond the heads, less the width of a head's edge.
fn measure(rects: &[Rect], heads: &[(Rect, usize)], nets: [usize; 2]) -> Result<(u32, i64), String> {
    let mut lines = Vec::new();
    for net in nets {
        let mut edges = Vec::new();
        for (head, _) in heads.iter().filter(|(_, n)| *n == net) {
            for body in rects {
                if head.intersection(body).is_some() {
                    return Err(format!("has a head that overlaps its body at {}", point_um(head.intersection(body).unwrap().centre())));
                }
                edges.extend(edge(head, body));
            }
        }
        let Some(first) = edges.first().copied() else {
            return Err("has a head that meets its body at a corner only".to_string());
        };
        if edges.iter().any(|e| e.along_y != first.along_y || e.at != first.at) {
            return Err("has a head that meets its body on more than one line".to_string());
        }
        let from = edges.iter().map(|e| e.from).min().unwrap();
        let to = edges.iter().map(|e| e.to).max().unwrap();
        lines.push(Edge { from, to, ..first });
    }
    let (one, other) = (lines[0], lines[1]);
    if one.along_y != other.along_y {
        return Err("has its heads at right angles".to_string());
    }
    if one.at != other.at {
        return Ok((0, (one.at - other.at).abs()));
    }
    let extent = rects.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
    let (low, high) = if one.along_y { (extent.y0, extent.y1) } else { (extent.x0, extent.x1) };
    let reach = (high - one.at).max(one.at - low);
    Ok((1, reach - (one.to - one.from)))
}

/// The pieces from the chain's top net to its far end, in order.
fn walk(nets: &Nets, pieces: &[Piece], chain: &Chain) -> Result<Vec<usize>, String> {
    for label in [&chain.top, &chain.far] {
        if !nets.labelled(label) {
            return Err(nets.missing(label));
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
    /// Body of each piece of a column
    const LONG: i64 = PITCH - 200;

    fn designed(name: &str, l: i64, bends: u32) -> Designed {
        Designed { name: name.to_string(), l, bends }
    }

    fn chain_of(pieces: Vec<Designed>) -> Vec<Chain> {
        vec![Chain { name: "r1a".to_string(), top: "outp".to_string(), far: "xa".to_string(), pieces }]
    }

    fn chain(pieces: usize) -> Vec<Chain> {
        chain_of((1..=pieces).map(|k| designed(&format!("R{k}"), LONG, 0)).collect())
    }

    fn check_fb(cell: &FlatCell, chains: &[Chain]) -> Outcome {
        check(cell, Cell::TiaFb, chains)
    }

    /// A head at (x, y) with a contact and a Metal1 pad, labelled
    fn port(cell: &mut FlatCell, x: i64, y: i64, name: &str) {
        cell.add(GATPOLY, Rect::new(x, y, x + 500, y + 200));
        cell.add(CONT, Rect::new(x + 170, y + 20, x + 330, y + 180));
        cell.add(METAL1, Rect::new(x + 100, y, x + 400, y + 200));
        cell.texts.push(Text { layer: pdk::text_layer(METAL1), text: name.to_string(), x: x + 250, y: y + 100 });
    }

    /// A column of pieces at x with bodies of the given lengths, whose joints share one head
    fn column_of(cell: &mut FlatCell, x: i64, lengths: &[i64], top: &str, far: &str) {
        let mut y = 0;
        for length in lengths {
            cell.add(GATPOLY, Rect::new(x, y, x + 500, y + 200));
            cell.add(POLYRES, Rect::new(x, y + 200, x + 500, y + 200 + length));
            y += 200 + length;
        }
        cell.add(GATPOLY, Rect::new(x, y, x + 500, y + 200));
        port(cell, x, 0, top);
        port(cell, x, y, far);
    }

    fn column(cell: &mut FlatCell, x: i64, count: usize, top: &str, far: &str) {
        column_of(cell, x, &vec![LONG; count], top, far);
    }

    /// A dummy whose heads are joined in GatPoly
    fn dummy(cell: &mut FlatCell) {
        cell.add(POLYRES, Rect::new(3000, 200, 3500, 1200));
        for r in [Rect::new(3000, 0, 3800, 200), Rect::new(3000, 1200, 3800, 1400), Rect::new(3600, 0, 3800, 1400)] {
            cell.add(GATPOLY, r);
        }
    }

    /// A two-piece chain from outp to xa and a dummy
    fn two_pieces() -> FlatCell {
        let mut cell = FlatCell::default();
        column(&mut cell, 0, 2, "outp", "xa");
        dummy(&mut cell);
        cell
    }

    fn failure(cell: &FlatCell, chains: &[Chain]) -> String {
        let outcome = check_fb(cell, chains);
        assert!(!outcome.passed, "{outcome:?}");
        outcome.detail
    }

    #[test]
    fn two_piece_chain_is_counted() {
        let outcome = check_fb(&two_pieces(), &chain(2));
        assert!(outcome.passed, "{outcome:?}");
        assert_eq!(outcome.check, "pieces tia_fb");
        assert_eq!(outcome.detail, "r1a 2 pieces from outp to xa as designed, every piece within 5 nm of its designed length, and 1 dummy with shorted heads");
        let detail = failure(&two_pieces(), &chain(3));
        assert_eq!(detail, "r1a has 2 pieces drawn from outp to xa against 3 designed");
    }

    #[test]
    fn length_one_step_from_the_design_passes() {
        for l in [LONG - 5, LONG + 5] {
            let outcome = check_fb(&two_pieces(), &chain_of(vec![designed("R1", LONG, 0), designed("R2", l, 0)]));
            assert!(outcome.passed, "{outcome:?}");
        }
    }

    #[test]
    fn length_just_past_the_tolerance_fails_either_way() {
        let detail = failure(&two_pieces(), &chain_of(vec![designed("R1", LONG, 0), designed("R2", LONG - 6, 0)]));
        assert_eq!(detail, "r1a: piece 2 of 2 (R2) at (0.25, 1.9) um is drawn 1 um long against 0.994 um designed");
        let detail = failure(&two_pieces(), &chain_of(vec![designed("R1", LONG + 6, 0), designed("R2", LONG, 0)]));
        assert_eq!(detail, "r1a: piece 1 of 2 (R1) at (0.25, 0.7) um is drawn 1 um long against 1.006 um designed");
    }

    /// The design is walked from the top net, so a long piece is named at its place
    #[test]
    fn drawn_long_piece_is_named() {
        let mut cell = FlatCell::default();
        column_of(&mut cell, 0, &[LONG, LONG + 6, LONG], "outp", "xa");
        let detail = failure(&cell, &chain(3));
        assert_eq!(detail, "r1a: piece 2 of 3 (R2) at (0.25, 1.903) um is drawn 1.006 um long against 1 um designed");
        let mut cell = FlatCell::default();
        column_of(&mut cell, 0, &[LONG, LONG, LONG + 5], "outp", "xa");
        assert!(check_fb(&cell, &chain(3)).passed);
    }

    /// Legs side by side, joined by a bend one width long, with both heads below
    fn folded(cell: &mut FlatCell, leg: i64) {
        cell.add(POLYRES, Rect::new(0, 0, 500, leg));
        cell.add(POLYRES, Rect::new(680, 0, 1180, leg));
        cell.add(POLYRES, Rect::new(0, leg, 1180, leg + 500));
        cell.add(GATPOLY, Rect::new(0, -200, 500, 0));
        cell.add(GATPOLY, Rect::new(680, -200, 1180, 0));
        port(cell, 0, -200, "outp");
        port(cell, 680, -200, "xa");
    }

    #[test]
    fn folded_piece_is_measured_by_its_legs() {
        let mut cell = FlatCell::default();
        folded(&mut cell, 4000);
        let outcome = check_fb(&cell, &chain_of(vec![designed("R1", 4000, 1)]));
        assert!(outcome.passed, "{outcome:?}");
        let detail = failure(&cell, &chain_of(vec![designed("R1", 3994, 1)]));
        assert!(detail.ends_with("has legs drawn 4 um long against 3.994 um designed"), "{detail}");
        let detail = failure(&cell, &chain_of(vec![designed("R1", 4000, 0)]));
        assert!(detail.ends_with("is drawn with 1 bend against straight designed") || detail.ends_with("is drawn 1 bend against straight designed"), "{detail}");
    }

    /// R_s of iref, drawn across, as a chain of its own from rs to vss
    #[test]
    fn horizontal_piece_of_iref() {
        let mut cell = FlatCell::default();
        cell.add(POLYRES, Rect::new(0, 0, 17_750, 1000));
        cell.add(GATPOLY, Rect::new(-430, 0, 0, 1000));
        cell.add(GATPOLY, Rect::new(17_750, 0, 18_180, 1000));
        port(&mut cell, -500, 400, "rs");
        port(&mut cell, 17_800, 400, "vss");
        let rs = |l| vec![Chain { name: "RS".to_string(), top: "rs".to_string(), far: "vss".to_string(), pieces: vec![designed("RS", l, 0)] }];
        let outcome = check(&cell, Cell::Iref, &rs(17_750));
        assert!(outcome.passed, "{outcome:?}");
        assert_eq!(outcome.check, "pieces iref");
        assert_eq!(outcome.detail, "RS 1 piece from rs to vss as designed, every piece within 5 nm of its designed length");
        let outcome = check(&cell, Cell::Iref, &rs(17_744));
        assert_eq!(outcome.detail, "RS: piece 1 of 1 (RS) at (8.875, 0.5) um is drawn 17.75 um long against 17.744 um designed");
        let outcome = check(&cell, Cell::Iref, &[]);
        assert_eq!(outcome.detail, "the design file lists no chain of iref");
    }

    #[test]
    fn head_over_the_body_cannot_be_measured() {
        let mut cell = two_pieces();
        cell.add(GATPOLY, Rect::new(0, 1300, 500, 1500));
        let detail = failure(&cell, &chain(2));
        assert!(detail.contains("has a head that overlaps its body"), "{detail}");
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
        assert_eq!(failure(&cell, &chain(2)), "r1a: no label outp on Metal1 to Metal4");
    }

    #[test]
    fn chain_missing_from_the_design_fails() {
        let mut cell = two_pieces();
        column(&mut cell, 8000, 2, "fbp", "inn");
        assert_eq!(failure(&cell, &chain(2)), "2 of 4 pieces lie on no chain of the design file");
        assert_eq!(failure(&cell, &[]), "the design file lists no chain of tia_fb");
        assert!(!check_fb(&FlatCell::default(), &chain(2)).passed);
    }

    fn resistor(name: &str, cell: &str, plus: &str, minus: &str, l: &str, chain: Option<&str>) -> String {
        let chain = chain.map(|c| format!(", \"chain\": \"{c}\", \"segment\": 0")).unwrap_or_default();
        format!("{{\"name\": \"{name}\", \"cell\": \"{cell}\", \"plus\": \"{plus}\", \"minus\": \"{minus}\", \"w\": 1e-6, \"l\": {l}, \"bends\": 0{chain}}}")
    }

    fn design_file(name: &str, resistors: &[String]) -> std::path::PathBuf {
        let dir = std::env::temp_dir().join(format!("tilesizer_pieces_{}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        let path = dir.join(name);
        fs::write(&path, format!("{{\"resistors\": [{}]}}", resistors.join(", "))).unwrap();
        path
    }

    #[test]
    fn design_file_gives_chains_in_walk_order() {
        let path = design_file(
            "chains.json",
            &[
                resistor("RS", "iref", "rs", "vss", "1.775e-05", None),
                resistor("R10a", "tia_fb", "outp", "r1a_1", "7.5e-07", Some("r1a")),
                resistor("R11a", "tia_fb", "r1a_1", "xa", "1.7800000000000001e-06", Some("r1a")),
            ],
        );
        let fb = chains(&path, Cell::TiaFb).unwrap();
        assert_eq!(fb, chain_of(vec![designed("R10a", 750, 0), designed("R11a", 1780, 0)]));
        let reference = chains(&path, Cell::Iref).unwrap();
        assert_eq!(reference, vec![Chain { name: "RS".to_string(), top: "rs".to_string(), far: "vss".to_string(), pieces: vec![designed("RS", 17_750, 0)] }]);
        assert!(chains(&path, Cell::TiaInput).unwrap().is_empty());
    }

    #[test]
    fn broken_chain_or_length_in_the_design_fails() {
        let path = design_file("broken.json", &[resistor("R10a", "tia_fb", "outp", "r1a_1", "7.5e-07", Some("r1a")), resistor("R11a", "tia_fb", "r1a_2", "xa", "1e-06", Some("r1a"))]);
        let err = chains(&path, Cell::TiaFb).unwrap_err().to_string();
        assert!(err.ends_with("in chain r1a, R10a ends on r1a_1 but the next resistor, R11a, begins on r1a_2"), "{err}");
        let path = design_file("negative.json", &[resistor("RS", "iref", "rs", "vss", "-1e-06", None)]);
        let err = chains(&path, Cell::Iref).unwrap_err().to_string();
        assert!(err.contains("negative.json") && err.ends_with("resistor RS has the length -0.000001 m"), "{err}");
    }
}
