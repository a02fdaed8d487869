//! Common centroid of a matched pair. A gate belongs to a device by its own net and the
//! nets of the two diffusion pieces beside it, and a dummy has all three on one net. A row
//! is a connected piece of Activ, and only the rows that hold a gate of the pair are
//! judged: each must begin and end on a dummy, and the gate-area centroids of the two
//! devices must meet within one grid step in x and in y.

use std::collections::{BTreeMap, BTreeSet};

use super::gds::{point_um, FlatCell};
use super::nets::{join, same_layer, Nets, UnionFind, DIFFUSION};
use super::plane::{Gate, Plane};
use super::Outcome;
use crate::geom::{um, Rect};
use crate::layout::{iref, tia_core, tia_input};
use crate::pdk::{self, ACTIV, GATPOLY};

/// Largest distance between the two centroids, in each axis
pub const TOLERANCE: i64 = pdk::GRID;

/// One device of a pair: its gate net and the nets of its source and drain, either way round
#[derive(Clone, Copy, Debug)]
pub struct Device {
    pub name: &'static str,
    pub gate: &'static str,
    pub diffusions: [&'static str; 2],
}

impl Device {
    fn matches(&self, gate: &str, sides: [&str; 2]) -> bool {
        let [one, other] = self.diffusions;
        gate == self.gate && (sides == [one, other] || sides == [other, one])
    }

    /// Where the gate net names the device, the gate is named by its net
    fn gate_text(&self, letter: &str) -> String {
        if self.name == self.gate {
            format!("a gate on {} ({letter})", self.gate)
        } else {
            format!("a gate of {} ({letter})", self.name)
        }
    }

    fn text(&self) -> String {
        format!("{} ({} and {})", self.name, self.diffusions[0], self.diffusions[1])
    }
}

#[derive(Clone, Copy, Debug)]
pub struct Pair {
    pub cell: &'static str,
    /// Which rows of the cell, where it holds more than one pair
    pub group: Option<&'static str>,
    pub a: Device,
    pub b: Device,
    /// Nets that a shorted dummy may sit on
    pub dummies: &'static [&'static str],
}

impl Pair {
    pub fn check_name(&self) -> String {
        match self.group {
            Some(group) => format!("centroid {} {group}", self.cell),
            None => format!("centroid {}", self.cell),
        }
    }

    /// Every net the pair is found by, each once
    fn labels(&self) -> Vec<&'static str> {
        let mut names: Vec<&'static str> = Vec::new();
        let all = [self.a.gate, self.b.gate].into_iter().chain(self.a.diffusions).chain(self.b.diffusions).chain(self.dummies.iter().copied());
        for name in all {
            if !names.contains(&name) {
                names.push(name);
            }
        }
        names
    }

    /// The nets a gate of the pair or a dummy may sit on, as "inp, inn or tail"
    fn gate_nets(&self) -> String {
        let mut names: Vec<&str> = Vec::new();
        for name in [self.a.gate, self.b.gate].into_iter().chain(self.dummies.iter().copied()) {
            if !names.contains(&name) {
                names.push(name);
            }
        }
        either(&names)
    }
}

/// The input pair of tia_input, with its dummies on the tail
pub const INPUT: Pair = Pair {
    cell: tia_input::CELL,
    group: None,
    a: Device { name: "inp", gate: "inp", diffusions: ["xa", "tail"] },
    b: Device { name: "inn", gate: "inn", diffusions: ["xb", "tail"] },
    dummies: &["tail"],
};

/// The reference pair of iref, 1:4 on one gate net. iref shorts the dummies beside MN1 to
/// vss and those beside MN2 to rs, and the check takes a dummy on either.
pub const REFERENCE: Pair = Pair {
    cell: iref::CELL,
    group: None,
    a: Device { name: "MN1", gate: "gn", diffusions: ["gn", "vss"] },
    b: Device { name: "MN2", gate: "gn", diffusions: ["vcp", "rs"] },
    dummies: &["vss", "rs"],
};

/// The sinks of tia_core in their two rows, pairs of fingers alternating between the halves
pub const SINKS: Pair = Pair {
    cell: tia_core::CELL,
    group: Some("sinks"),
    a: Device { name: "M3a", gate: "gn3", diffusions: ["xa", "vss"] },
    b: Device { name: "M3b", gate: "gn3", diffusions: ["xb", "vss"] },
    dummies: &["vss"],
};

/// The drive-and-copy row of each half, M9's fingers in the middle of M7's
pub const DRIVE_A: Pair = Pair {
    cell: tia_core::CELL,
    group: Some("drive a"),
    a: Device { name: "M7a", gate: "xa", diffusions: ["outp", "vss"] },
    b: Device { name: "M9a", gate: "xa", diffusions: ["d9a", "vss"] },
    dummies: &["vss"],
};

pub const DRIVE_B: Pair = Pair {
    cell: tia_core::CELL,
    group: Some("drive b"),
    a: Device { name: "M7b", gate: "xb", diffusions: ["outn", "vss"] },
    b: Device { name: "M9b", gate: "xb", diffusions: ["d9b", "vss"] },
    dummies: &["vss"],
};

/// The sense-and-return row of each half: the diode M8 in the middle of the other half's M10
pub const SENSE_A: Pair = Pair {
    cell: tia_core::CELL,
    group: Some("sense a"),
    a: Device { name: "M10b", gate: "g8a", diffusions: ["m10b", "vdd"] },
    b: Device { name: "M8a", gate: "g8a", diffusions: ["g8a", "vdd"] },
    dummies: &["vdd"],
};

pub const SENSE_B: Pair = Pair {
    cell: tia_core::CELL,
    group: Some("sense b"),
    a: Device { name: "M10a", gate: "g8b", diffusions: ["m10a", "vdd"] },
    b: Device { name: "M8b", gate: "g8b", diffusions: ["g8b", "vdd"] },
    dummies: &["vdd"],
};

/// The pairs of tia_core that `tilesizer check tia` judges
pub const CORE: [Pair; 3] = [SINKS, DRIVE_A, DRIVE_B];

/// The sense rows, which split an M10 of 14 fingers as 6 and 8 around M8, so that their
/// centroids lie about a finger pitch apart. They are judged on their own and not by
/// `tilesizer check tia`.
pub const SENSE: [Pair; 2] = [SENSE_A, SENSE_B];

// Plane bits
const A: u16 = 1;
const G: u16 = 2;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Role {
    A,
    B,
    Dummy,
}

/// What a net is called by its labels
enum Named<'a> {
    One(&'a str),
    Unlabelled,
    Several(String),
}

fn named<'a>(nets: &'a Nets, net: Option<usize>) -> Named<'a> {
    match net.map(|n| nets.names(n)).unwrap_or_default().as_slice() {
        [] => Named::Unlabelled,
        [one] => Named::One(one),
        many => Named::Several(many.join(" and ")),
    }
}

/// The gates of a cell with the nets around them and its rows, found once for every pair
/// that is judged on the cell
pub struct Gates {
    plane: Plane,
    gates: Vec<Gate>,
    nets: Nets,
    /// net of each gate's GatPoly and of the diffusion pieces beside it
    around: Vec<(Option<usize>, Vec<Option<usize>>)>,
    /// gates on one connected piece of Activ, ordered by x, rows from the top down
    rows: Vec<Vec<usize>>,
}

impl Gates {
    /// The gates of `cell`, or why it holds none
    pub fn find(cell: &FlatCell) -> Result<Gates, String> {
        let shapes = || cell.on(GATPOLY).iter().chain(cell.on(ACTIV));
        let Some(bbox) = shapes().copied().reduce(|a, b| a.union(&b)) else {
            return Err("no gates (no GatPoly or Activ shapes)".to_string());
        };
        let mut plane = Plane::new(bbox, shapes());
        plane.paint(A, cell.on(ACTIV));
        plane.paint(G, cell.on(GATPOLY));
        let gates: Vec<Gate> = plane.components(|bits| bits & (A | G) == A | G).into_iter().map(|cells| Gate::new(&plane, cells)).collect();
        if gates.is_empty() {
            return Err("no gates (no GatPoly over Activ)".to_string());
        }

        // Diffusion pieces
        let pieces = plane.components(|bits| bits & (A | G) == A);
        let mut piece_of = vec![usize::MAX; plane.len()];
        for (k, cells) in pieces.iter().enumerate() {
            for &c in cells {
                piece_of[c] = k;
            }
        }

        // Nets around every gate
        let nets = Nets::extract(cell);
        let mut around = Vec::with_capacity(gates.len());
        for gate in &gates {
            let gate_net = nets.net_over(GATPOLY, &plane.rect(gate.cells[0]));
            let beside: BTreeSet<usize> = gate.cells.iter().flat_map(|&c| plane.neighbours(c)).map(|c| piece_of[c]).filter(|&p| p != usize::MAX).collect();
            let sides = beside.iter().map(|&p| nets.net_over(DIFFUSION, &plane.rect(pieces[p][0]))).collect();
            around.push((gate_net, sides));
        }

        // Rows
        let activ = cell.on(ACTIV);
        let indexed: Vec<(usize, Rect)> = activ.iter().copied().enumerate().collect();
        let mut uf = UnionFind::new(activ.len());
        join(&mut uf, &indexed, &indexed, same_layer);
        let mut rows: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
        for (k, gate) in gates.iter().enumerate() {
            let r = plane.rect(gate.cells[0]);
            let piece = activ.iter().position(|a| a.x0 <= r.x0 && r.x1 <= a.x1 && a.y0 <= r.y0 && r.y1 <= a.y1).expect("a gate lies on Activ");
            rows.entry(uf.find(piece)).or_default().push(k);
        }
        let mut rows: Vec<Vec<usize>> = rows.into_values().collect();
        for row in &mut rows {
            row.sort_by(|&a, &b| gates[a].centre().0.total_cmp(&gates[b].centre().0));
        }
        rows.sort_by_key(|row| (std::cmp::Reverse(gates[row[0]].bbox.y1), gates[row[0]].bbox.x0));

        Ok(Gates { plane, gates, nets, around, rows })
    }
}

pub fn check(cell: &FlatCell, pair: &Pair) -> Outcome {
    check_all(cell, &[*pair]).remove(0)
}

/// One outcome for every pair, each in the order given, on the gates of `cell` found once
pub fn check_all(cell: &FlatCell, pairs: &[Pair]) -> Vec<Outcome> {
    match Gates::find(cell) {
        Ok(found) => pairs.iter().map(|pair| judge(&found, pair)).collect(),
        Err(reason) => pairs.iter().map(|pair| Outcome::fail(pair.check_name(), reason.clone())).collect(),
    }
}

pub fn judge(found: &Gates, pair: &Pair) -> Outcome {
    let name = pair.check_name();
    let Gates { plane, gates, nets, around, rows } = found;

    // Labels the devices are found by
    let missing: Vec<String> = pair.labels().into_iter().filter(|n| !nets.labelled(n)).map(|n| nets.missing(n)).collect();
    if !missing.is_empty() {
        return Outcome::fail(name, missing.join("; "));
    }

    // Device of every gate
    let verdicts: Vec<Result<Role, Stray>> = around
        .iter()
        .map(|(gate, sides)| {
            let sides: Vec<Named> = sides.iter().map(|&side| named(nets, side)).collect();
            classify(pair, named(nets, *gate), &sides)
        })
        .collect();

    // Only rows that hold a gate of the pair are judged
    let is_device = |k: &usize| matches!(verdicts[*k], Ok(Role::A | Role::B));
    let row_list: Vec<&Vec<usize>> = rows.iter().filter(|row| row.iter().any(is_device)).collect();

    // Gates in the judged rows that are neither device nor dummy
    let mut problems = Vec::new();
    let mut unassigned: BTreeMap<Stray, (usize, (i64, i64))> = BTreeMap::new();
    for &k in row_list.iter().copied().flatten() {
        if let Err(stray) = &verdicts[k] {
            unassigned.entry(stray.clone()).or_insert((0, gates[k].point(plane))).0 += 1;
        }
    }
    for (stray, (count, at)) in unassigned {
        problems.push(stray.text(pair, count, at));
    }

    // Row ends
    let role_text = |role: Role| match role {
        Role::A => pair.a.gate_text("A"),
        Role::B => pair.b.gate_text("B"),
        Role::Dummy => "a dummy".to_string(),
    };
    for row in &row_list {
        let extent = row.iter().map(|&k| gates[k].bbox).reduce(|a, b| a.union(&b)).unwrap();
        let place = format!("the row at y {} um from x {} to {} um", um((extent.y0 + extent.y1) / 2), um(extent.x0), um(extent.x1));
        for (end, k) in [("begins", row[0]), ("ends", *row.last().unwrap())] {
            if let Ok(role) = verdicts[k] {
                if role != Role::Dummy {
                    problems.push(format!("{place} {end} with {}, not a dummy", role_text(role)));
                }
            }
        }
    }

    // Centroids
    let pick = |role: Role| -> Vec<&Gate> { row_list.iter().copied().flatten().filter(|&&k| verdicts[k] == Ok(role)).map(|&k| &gates[k]).collect() };
    let (a, b) = (pick(Role::A), pick(Role::B));
    let dummies = pick(Role::Dummy).len();
    let sizes: BTreeSet<usize> = row_list.iter().map(|row| row.len()).collect();
    let sizes: Vec<String> = sizes.iter().map(usize::to_string).collect();
    let mut figures = format!("{} of {} gates, {}", several(row_list.len(), "row", "rows"), sizes.join(" and "), several(dummies, "dummy", "dummies"));
    let (title_a, title_b) = (format!("A ({})", pair.a.name), format!("B ({})", pair.b.name));
    if a.is_empty() || b.is_empty() {
        for (gates, device) in [(&a, &title_a), (&b, &title_b)] {
            if gates.is_empty() {
                problems.push(format!("device {device} has no gates"));
            }
        }
    } else {
        let (ca, cb) = (Centroid::of(&a), Centroid::of(&b));
        figures = format!(
            "{title_a} {} gates at {}, {title_b} {} gates at {}, A minus B {} nm in x and {} nm in y; {figures}",
            a.len(),
            ca.text(),
            b.len(),
            cb.text(),
            nm(ca.x() - cb.x()),
            nm(ca.y() - cb.y())
        );
        match ca.apart_x(&cb) {
            Some(true) => problems.push(offset_text(ca.x() - cb.x(), "left of")),
            Some(false) => {}
            None => problems.push("the gate areas are too large to compare exactly".to_string()),
        }
        match ca.apart_y(&cb) {
            Some(true) => problems.push(offset_text(ca.y() - cb.y(), "below")),
            Some(false) => {}
            None => problems.push("the gate areas are too large to compare exactly".to_string()),
        }
    }

    if problems.is_empty() {
        Outcome::pass(name, format!("{figures}, every row ends in a dummy at both sides"))
    } else {
        Outcome::fail(name, format!("{}; {figures}", problems.join("; ")))
    }
}

/// The device of a gate from the names of its own net and of the diffusions beside it
fn classify(pair: &Pair, gate: Named, sides: &[Named]) -> Result<Role, Stray> {
    let gate = match gate {
        Named::One(name) => name,
        Named::Unlabelled => return Err(Stray::NoLabel),
        Named::Several(names) => return Err(Stray::Short(names)),
    };
    if ![pair.a.gate, pair.b.gate].contains(&gate) && !pair.dummies.contains(&gate) {
        return Err(Stray::Foreign(gate.to_string()));
    }
    let mut names = Vec::new();
    for side in sides {
        match side {
            Named::One(name) => names.push(*name),
            Named::Unlabelled => return Err(Stray::DiffusionNoLabel),
            Named::Several(joined) => return Err(Stray::DiffusionShort(joined.clone())),
        }
    }
    let [one, other] = names[..] else {
        return Err(Stray::Sides(names.len()));
    };
    if pair.a.matches(gate, [one, other]) {
        Ok(Role::A)
    } else if pair.b.matches(gate, [one, other]) {
        Ok(Role::B)
    } else if one == gate && other == gate && pair.dummies.contains(&gate) {
        Ok(Role::Dummy)
    } else {
        let (low, high) = if one <= other { (one, other) } else { (other, one) };
        Err(Stray::Mismatch { gate: gate.to_string(), sides: [low.to_string(), high.to_string()] })
    }
}

/// Gates in a judged row that belong to neither device and are no dummy
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Stray {
    NoLabel,
    Short(String),
    Foreign(String),
    DiffusionNoLabel,
    DiffusionShort(String),
    Sides(usize),
    Mismatch { gate: String, sides: [String; 2] },
}

impl Stray {
    fn text(&self, pair: &Pair, count: usize, at: (i64, i64)) -> String {
        let (subject, verb, be, has) = if count == 1 {
            (format!("a gate at {}", point_um(at)), "reaches", "is", "has")
        } else {
            (format!("{count} gates (one at {})", point_um(at)), "reach", "are", "have")
        };
        match self {
            Stray::NoLabel => format!("{subject} {verb} no label"),
            Stray::Short(names) => format!("{subject} {be} on one net labelled {names}"),
            Stray::Foreign(name) => format!("{subject} {be} on {name}, not {}", pair.gate_nets()),
            Stray::DiffusionNoLabel => format!("{subject} {has} a diffusion beside it that reaches no label"),
            Stray::DiffusionShort(names) => format!("{subject} {has} a diffusion beside it on one net labelled {names}"),
            Stray::Sides(sides) => format!("{subject} {has} diffusion on {sides} sides, not 2"),
            Stray::Mismatch { gate, sides } => {
                let found = format!("{subject} {be} on {gate} with diffusions on {} and {}", sides[0], sides[1]);
                if [pair.a.gate, pair.b.gate].contains(&gate.as_str()) {
                    format!("{found}, which match neither {} nor {}", pair.a.text(), pair.b.text())
                } else {
                    format!("{found}, not a dummy shorted to {gate}")
                }
            }
        }
    }
}

/// "a", "a or b", "a, b or c"
fn either(names: &[&str]) -> String {
    match names {
        [] => String::new(),
        [one] => one.to_string(),
        [rest @ .., last] => format!("{} or {last}", rest.join(", ")),
    }
}

fn several(count: usize, one: &str, many: &str) -> String {
    format!("{count} {}", if count == 1 { one } else { many })
}

/// "A lies 10 nm left of B", with the device that lies lower or further left named first
fn offset_text(a_minus_b: f64, low: &str) -> String {
    let (first, second) = if a_minus_b < 0.0 { ("A", "B") } else { ("B", "A") };
    format!("{first} lies {} nm {low} {second}, more than the {TOLERANCE} nm tolerance", nm(a_minus_b.abs()))
}

fn nm(value: f64) -> String {
    let text = format!("{value:.1}");
    match text.trim_end_matches(".0") {
        "-0" => "0".to_string(),
        short => short.to_string(),
    }
}

/// Sums over the gates of one device; centres are kept as fractions for an exact test.
struct Centroid {
    area: i128,
    moment_x: i128,
    moment_y: i128,
}

impl Centroid {
    fn of(gates: &[&Gate]) -> Centroid {
        Centroid {
            area: gates.iter().map(|g| g.area).sum(),
            moment_x: gates.iter().map(|g| g.moment_x).sum(),
            moment_y: gates.iter().map(|g| g.moment_y).sum(),
        }
    }

    fn x(&self) -> f64 {
        self.moment_x as f64 / (2.0 * self.area as f64)
    }

    fn y(&self) -> f64 {
        self.moment_y as f64 / (2.0 * self.area as f64)
    }

    fn text(&self) -> String {
        let short = |v: f64| {
            let s = format!("{:.4}", v / 1000.0);
            let s = s.trim_end_matches('0').trim_end_matches('.');
            if s == "-0" { "0".to_string() } else { s.to_string() }
        };
        format!("({}, {}) um", short(self.x()), short(self.y()))
    }

    /// Whether the centres differ by more than the tolerance, or None on overflow
    fn apart(mine: i128, my_area: i128, theirs: i128, their_area: i128) -> Option<bool> {
        // mine / (2 my_area) - theirs / (2 their_area), against TOLERANCE
        let difference = mine.checked_mul(their_area)?.checked_sub(theirs.checked_mul(my_area)?)?;
        let limit = (2 * TOLERANCE as i128).checked_mul(my_area)?.checked_mul(their_area)?;
        Some(difference.abs() > limit)
    }

    fn apart_x(&self, other: &Centroid) -> Option<bool> {
        Self::apart(self.moment_x, self.area, other.moment_x, other.area)
    }

    fn apart_y(&self, other: &Centroid) -> Option<bool> {
        Self::apart(self.moment_y, self.area, other.moment_y, other.area)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::gds::Text;
    use crate::pdk::{CONT, METAL1};

    const W: i64 = 1000;
    const L: i64 = 200;
    const PITCH: i64 = 1000;

    fn label(cell: &mut FlatCell, name: &str, x: i64, y: i64) {
        cell.texts.push(Text { layer: pdk::text_layer(METAL1), text: name.to_string(), x, y });
    }

    /// A piece of Activ from x0 at height y holding diffusions and gates in turn, such as
    /// "tail D tail A xa A tail". A gate is A or B of the pair, D for a dummy shorted to the
    /// diffusion on its left, or else the name of its net. Every gate has a contact, Metal1
    /// pad and label above the row, and every diffusion has its own inside it. The gates of
    /// A and B are moved by `dx` in x.
    fn segment(cell: &mut FlatCell, pair: &Pair, x0: i64, y: i64, items: &str, dx: (i64, i64)) {
        let items: Vec<&str> = items.split_whitespace().collect();
        let gates = items.len() as i64 / 2;
        cell.add(ACTIV, Rect::new(x0 - 400, y, x0 + gates * PITCH + 400, y + W));
        for (k, item) in items.iter().enumerate() {
            let i = k as i64 / 2;
            if k % 2 == 0 {
                let x = x0 + i * PITCH;
                cell.add(CONT, Rect::new(x - 80, y + 420, x + 80, y + 580));
                cell.add(METAL1, Rect::new(x - 150, y + 350, x + 150, y + 650));
                label(cell, item, x, y + W / 2);
                continue;
            }
            let (net, shift) = match *item {
                "A" => (pair.a.gate, dx.0),
                "B" => (pair.b.gate, dx.1),
                "D" => (items[k - 1], 0),
                other => (other, 0),
            };
            let x = x0 + i * PITCH + (PITCH - L) / 2 + shift;
            cell.add(GATPOLY, Rect::new(x, y - 100, x + L, y + W + 300));
            cell.add(CONT, Rect::new(x + 20, y + W + 120, x + 180, y + W + 280));
            cell.add(METAL1, Rect::new(x, y + W + 100, x + L, y + W + 300));
            label(cell, net, x + L / 2, y + W + 200);
        }
    }

    const UPPER: &str = "tail D tail A xa A tail B xb B tail B xb B tail A xa A tail D tail";
    const LOWER: &str = "tail D tail B xb B tail A xa A tail A xa A tail B xb B tail D tail";

    /// Two rows of the input pair, dummies at the ends; A moved by (dx_a, 0), B by (dx_b, 0)
    fn pair(dx_a: i64, dx_b: i64) -> FlatCell {
        let mut cell = FlatCell::default();
        segment(&mut cell, &INPUT, 0, 0, UPPER, (dx_a, dx_b));
        segment(&mut cell, &INPUT, 0, -3000, LOWER, (dx_a, dx_b));
        cell
    }

    const MN2: &str = "rs D rs B vcp B rs B vcp B rs D rs";
    const MN1: &str = "vss D vss A gn A vss D vss";

    /// Two rows of the reference pair, each [MN2 2 pairs][MN1 1 pair][MN2 2 pairs] in pieces
    /// of Activ of their own. MN1's gates are moved by (dx_a, dy_a) and MN2's by (dx_b, dy_b),
    /// in y with the pieces of Activ that hold them.
    fn reference(dx_a: i64, dx_b: i64, dy_a: i64, dy_b: i64) -> FlatCell {
        let mut cell = FlatCell::default();
        for y in [0, -4000] {
            segment(&mut cell, &REFERENCE, 0, y + dy_b, MN2, (dx_a, dx_b));
            segment(&mut cell, &REFERENCE, 8000, y + dy_a, MN1, (dx_a, dx_b));
            segment(&mut cell, &REFERENCE, 14000, y + dy_b, MN2, (dx_a, dx_b));
        }
        cell
    }

    #[test]
    fn offsets_print_short_with_their_sign() {
        assert_eq!(nm(-10.0), "-10");
        assert_eq!(nm(-0.5), "-0.5");
        assert_eq!(nm(-0.01), "0");
        assert_eq!(nm(2.5), "2.5");
    }

    #[test]
    fn balanced_pair_passes() {
        let outcome = check(&pair(0, 0), &INPUT);
        assert!(outcome.passed, "{outcome:?}");
        assert_eq!(outcome.check, "centroid tia_input");
        assert!(outcome.detail.contains("A (inp) 8 gates") && outcome.detail.contains("2 rows of 10 gates, 4 dummies"), "{outcome:?}");
    }

    #[test]
    fn one_step_inside_the_tolerance_passes() {
        assert!(check(&pair(-5, 0), &INPUT).passed);
        assert!(check(&pair(0, -5), &INPUT).passed);
    }

    #[test]
    fn one_step_past_the_tolerance_fails() {
        let outcome = check(&pair(-10, 0), &INPUT);
        assert!(!outcome.passed);
        assert!(outcome.detail.starts_with("A lies 10 nm left of B"), "{outcome:?}");
        let outcome = check(&pair(0, -10), &INPUT);
        assert!(!outcome.passed);
        assert!(outcome.detail.starts_with("B lies 10 nm left of A"), "{outcome:?}");
    }

    #[test]
    fn offset_in_y_names_the_lower_device() {
        let mut cell = FlatCell::default();
        segment(&mut cell, &INPUT, 0, 0, "tail D tail A xa A tail D tail", (0, 0));
        segment(&mut cell, &INPUT, 0, -3000, "tail D tail B xb B tail D tail", (0, 0));
        let outcome = check(&cell, &INPUT);
        assert!(outcome.detail.starts_with("B lies 3000 nm below A"), "{outcome:?}");
    }

    #[test]
    fn row_without_its_left_dummy_fails() {
        let mut cell = FlatCell::default();
        segment(&mut cell, &INPUT, 0, 0, &UPPER[7..], (0, 0));
        segment(&mut cell, &INPUT, 0, -3000, LOWER, (0, 0));
        let outcome = check(&cell, &INPUT);
        assert!(!outcome.passed);
        assert!(outcome.detail.contains("the row at y 0.5 um from x 0.4 to 8.6 um begins with a gate on inp (A), not a dummy"), "{outcome:?}");
    }

    #[test]
    fn unlabelled_and_foreign_gates_fail() {
        let mut cell = pair(0, 0);
        cell.add(GATPOLY, Rect::new(10_200, -100, 10_300, W + 100));
        let outcome = check(&cell, &INPUT);
        assert!(outcome.detail.starts_with("a gate at (10.25, 0.5") && outcome.detail.contains("reaches no label"), "{outcome:?}");

        let mut cell = pair(0, 0);
        let dummy = cell.texts.iter_mut().find(|t| t.text == "tail" && t.y == W + 200).unwrap();
        dummy.text = "xa".to_string();
        let outcome = check(&cell, &INPUT);
        assert!(outcome.detail.contains("a gate at (0.5, 0.5) um is on xa, not inp, inn or tail"), "{outcome:?}");
    }

    #[test]
    fn gate_with_the_wrong_diffusions_fails() {
        let mut cell = FlatCell::default();
        segment(&mut cell, &INPUT, 0, 0, "tail D tail A xa A tail A xb A tail D tail", (0, 0));
        segment(&mut cell, &INPUT, 0, -3000, "tail D tail B xb B tail D tail", (0, 0));
        let outcome = check(&cell, &INPUT);
        let expected = "2 gates (one at (3.5, 0.5) um) are on inp with diffusions on tail and xb, which match neither inp (xa and tail) nor inn (xb and tail)";
        assert!(outcome.detail.starts_with(expected), "{outcome:?}");
    }

    #[test]
    fn missing_label_or_device_fails() {
        let mut cell = pair(0, 0);
        cell.texts.retain(|t| t.text != "inn");
        assert!(check(&cell, &INPUT).detail.contains("no label inn on Metal1 to Metal4"));
        assert!(!check(&FlatCell::default(), &INPUT).passed);
    }

    #[test]
    fn balanced_reference_passes() {
        let outcome = check(&reference(0, 0, 0, 0), &REFERENCE);
        assert!(outcome.passed, "{outcome:?}");
        assert_eq!(outcome.check, "centroid iref");
        let detail = &outcome.detail;
        assert!(detail.contains("A (MN1) 4 gates at (10, -1.5) um, B (MN2) 16 gates at (10, -1.5) um, A minus B 0 nm in x and 0 nm in y"), "{detail}");
        assert!(detail.contains("6 rows of 4 and 6 gates, 12 dummies"), "{detail}");
    }

    #[test]
    fn reference_one_step_past_the_tolerance_fails_in_x() {
        assert!(check(&reference(-5, 0, 0, 0), &REFERENCE).passed);
        assert!(check(&reference(0, 5, 0, 0), &REFERENCE).passed);
        let outcome = check(&reference(-10, 0, 0, 0), &REFERENCE);
        assert!(!outcome.passed && outcome.detail.starts_with("A lies 10 nm left of B"), "{outcome:?}");
        let outcome = check(&reference(0, -10, 0, 0), &REFERENCE);
        assert!(!outcome.passed && outcome.detail.starts_with("B lies 10 nm left of A"), "{outcome:?}");
    }

    #[test]
    fn reference_one_step_past_the_tolerance_fails_in_y() {
        assert!(check(&reference(0, 0, 5, 0), &REFERENCE).passed);
        assert!(check(&reference(0, 0, 0, -5), &REFERENCE).passed);
        let outcome = check(&reference(0, 0, -10, 0), &REFERENCE);
        assert!(!outcome.passed && outcome.detail.starts_with("A lies 10 nm below B"), "{outcome:?}");
        let outcome = check(&reference(0, 0, 0, -10), &REFERENCE);
        assert!(!outcome.passed && outcome.detail.starts_with("B lies 10 nm below A"), "{outcome:?}");
        assert!(outcome.detail.contains("A minus B 0 nm in x and 10 nm in y"), "{outcome:?}");
    }

    #[test]
    fn reference_row_that_ends_on_mn2_fails() {
        let mut cell = reference(0, 0, 0, 0);
        segment(&mut cell, &REFERENCE, 0, 8000, "rs D rs B vcp B rs B vcp B rs", (0, 0));
        segment(&mut cell, &REFERENCE, 0, 12_000, "rs D rs B vcp B rs", (0, 0));
        let outcome = check(&cell, &REFERENCE);
        assert!(!outcome.passed);
        assert!(outcome.detail.starts_with("the row at y 12.5 um from x 0.4 to 2.6 um ends with a gate of MN2 (B), not a dummy"), "{outcome:?}");
        assert!(outcome.detail.contains("the row at y 8.5 um from x 0.4 to 4.6 um ends with a gate of MN2 (B), not a dummy"), "{outcome:?}");
    }

    #[test]
    fn reference_gate_on_gn_that_matches_neither_device_fails() {
        let mut cell = reference(0, 0, 0, 0);
        segment(&mut cell, &REFERENCE, 0, 8000, "vss D vss A gn A rs D rs", (0, 0));
        let outcome = check(&cell, &REFERENCE);
        assert!(!outcome.passed);
        let expected = "a gate at (2.5, 8.5) um is on gn with diffusions on gn and rs, which match neither MN1 (gn and vss) nor MN2 (vcp and rs)";
        assert!(outcome.detail.starts_with(expected), "{outcome:?}");
    }

    /// Gates of other devices count only in a row that holds the pair
    #[test]
    fn reference_ignores_other_rows_but_not_strangers_in_its_own() {
        let mut cell = reference(0, 0, 0, 0);
        segment(&mut cell, &REFERENCE, 0, 8000, "vcp gp vdd gp vcp", (0, 0));
        assert!(check(&cell, &REFERENCE).passed);
        segment(&mut cell, &REFERENCE, 0, 12_000, "vss D vss A gn A vss gp vdd D vdd", (0, 0));
        let outcome = check(&cell, &REFERENCE);
        assert!(outcome.detail.starts_with("a gate at (3.5, 12.5) um is on gp, not gn, vss or rs; a gate at (4.5, 12.5) um is on vdd, not gn, vss or rs"), "{outcome:?}");
    }

    #[test]
    fn reference_label_missing_fails_naming_it() {
        for name in ["gn", "rs", "vcp", "vss"] {
            let mut cell = reference(0, 0, 0, 0);
            cell.texts.retain(|t| t.text != name);
            let outcome = check(&cell, &REFERENCE);
            assert!(!outcome.passed);
            assert_eq!(outcome.detail, format!("no label {name} on Metal1 to Metal4"));
        }
        let mut cell = reference(0, 0, 0, 0);
        for text in cell.texts.iter_mut().filter(|t| t.text == "rs") {
            text.x += 100_000;
        }
        let outcome = check(&cell, &REFERENCE);
        assert!(outcome.detail.starts_with("the label rs at (100") && outcome.detail.contains("sits on no Metal1 shape"), "{outcome:?}");
    }
    const SINK_UPPER: &str = "vss D vss A xa A vss B xb B vss A xa A vss B xb B vss D vss";
    const SINK_LOWER: &str = "vss D vss B xb B vss A xa A vss B xb B vss A xa A vss D vss";

    /// The two sink rows; A moved by (dx_a, 0), B by (dx_b, 0)
    fn sinks(dx_a: i64, dx_b: i64) -> FlatCell {
        let mut cell = FlatCell::default();
        segment(&mut cell, &SINKS, 0, 0, SINK_UPPER, (dx_a, dx_b));
        segment(&mut cell, &SINKS, 0, -3000, SINK_LOWER, (dx_a, dx_b));
        cell
    }

    const DRIVE: &str = "vss D vss A outp A vss A outp A vss B d9a B vss A outp A vss A outp A vss D vss";

    #[test]
    fn core_pairs_are_named_by_cell_and_group() {
        let names: Vec<String> = CORE.iter().chain(&SENSE).map(Pair::check_name).collect();
        assert_eq!(names, ["centroid tia_core sinks", "centroid tia_core drive a", "centroid tia_core drive b", "centroid tia_core sense a", "centroid tia_core sense b"]);
    }

    #[test]
    fn balanced_sinks_pass() {
        let outcome = check(&sinks(0, 0), &SINKS);
        assert!(outcome.passed, "{outcome:?}");
        assert!(outcome.detail.contains("A (M3a) 8 gates at (5, -1) um, B (M3b) 8 gates at (5, -1) um"), "{outcome:?}");
        assert!(outcome.detail.contains("2 rows of 10 gates, 4 dummies"), "{outcome:?}");
    }

    #[test]
    fn sinks_one_step_past_the_tolerance_fail() {
        assert!(check(&sinks(5, 0), &SINKS).passed);
        assert!(check(&sinks(0, 5), &SINKS).passed);
        let outcome = check(&sinks(-10, 0), &SINKS);
        assert!(!outcome.passed && outcome.detail.starts_with("A lies 10 nm left of B"), "{outcome:?}");
        let outcome = check(&sinks(0, -10), &SINKS);
        assert!(!outcome.passed && outcome.detail.starts_with("B lies 10 nm left of A"), "{outcome:?}");
    }

    /// The first A and B pairs of the upper row swapped: A moves right by one pair in four
    /// and B left by as much, so A ends up one finger pitch right of B
    #[test]
    fn sinks_with_a_pair_swapped_at_one_end_fail() {
        let mut cell = FlatCell::default();
        segment(&mut cell, &SINKS, 0, 0, "vss D vss B xb B vss A xa A vss A xa A vss B xb B vss D vss", (0, 0));
        segment(&mut cell, &SINKS, 0, -3000, SINK_LOWER, (0, 0));
        let outcome = check(&cell, &SINKS);
        assert!(!outcome.passed);
        assert!(outcome.detail.starts_with("B lies 1000 nm left of A"), "{outcome:?}");
    }

    #[test]
    fn sink_row_that_ends_on_a_pair_fails() {
        let mut cell = FlatCell::default();
        segment(&mut cell, &SINKS, 0, 0, &SINK_UPPER[..SINK_UPPER.len() - 6], (0, 0));
        segment(&mut cell, &SINKS, 0, -3000, SINK_LOWER, (0, 0));
        let outcome = check(&cell, &SINKS);
        assert!(!outcome.passed);
        assert!(outcome.detail.contains("the row at y 0.5 um from x 0.4 to 8.6 um ends with a gate of M3b (B), not a dummy"), "{outcome:?}");
    }

    #[test]
    fn drive_row_with_the_copy_in_the_middle_passes() {
        let mut cell = FlatCell::default();
        segment(&mut cell, &DRIVE_A, 0, 0, DRIVE, (0, 0));
        let outcome = check(&cell, &DRIVE_A);
        assert!(outcome.passed, "{outcome:?}");
        assert_eq!(outcome.check, "centroid tia_core drive a");
        assert!(outcome.detail.contains("A (M7a) 8 gates at (6, 0.5) um, B (M9a) 2 gates at (6, 0.5) um"), "{outcome:?}");
    }

    #[test]
    fn drive_row_one_step_past_the_tolerance_fails() {
        for (dx, passed, start) in [((5, 0), true, ""), ((0, -5), true, ""), ((10, 0), false, "B lies 10 nm left of A"), ((0, -10), false, "B lies 10 nm left of A"), ((-10, 0), false, "A lies 10 nm left of B")] {
            let mut cell = FlatCell::default();
            segment(&mut cell, &DRIVE_A, 0, 0, DRIVE, dx);
            let outcome = check(&cell, &DRIVE_A);
            assert_eq!(outcome.passed, passed, "{dx:?}: {outcome:?}");
            assert!(outcome.detail.starts_with(start), "{dx:?}: {outcome:?}");
        }
    }

    /// M10 split unequally around M8, with the longer part on either side
    #[test]
    fn sense_row_split_unequally_fails_in_both_orders() {
        let mut cell = FlatCell::default();
        segment(&mut cell, &SENSE_A, 0, 0, "vdd D vdd A m10b A vdd B g8a B vdd A m10b A vdd A m10b A vdd D vdd", (0, 0));
        let outcome = check(&cell, &SENSE_A);
        assert!(!outcome.passed);
        assert!(outcome.detail.starts_with("B lies 1333.3 nm left of A"), "{outcome:?}");
        assert!(outcome.detail.contains("A (M10b) 6 gates") && outcome.detail.contains("A minus B 1333.3 nm in x and 0 nm in y"), "{outcome:?}");

        let mut cell = FlatCell::default();
        segment(&mut cell, &SENSE_B, 0, 0, "vdd D vdd A m10a A vdd A m10a A vdd B g8b B vdd A m10a A vdd D vdd", (0, 0));
        let outcome = check(&cell, &SENSE_B);
        assert!(!outcome.passed);
        assert!(outcome.detail.starts_with("A lies 1333.3 nm left of B"), "{outcome:?}");
    }

    /// Each pair of one cell judges its own rows, and a gate of another pair in a row of its
    /// own is left alone
    #[test]
    fn pairs_of_one_cell_judge_their_own_rows() {
        let mut cell = sinks(0, 0);
        segment(&mut cell, &DRIVE_A, 0, 4000, DRIVE, (0, 0));
        segment(&mut cell, &DRIVE_B, 14_000, 4000, "vss D vss A outn A vss B d9b B vss A outn A vss D vss", (-10, 0));
        let outcomes = check_all(&cell, &[SINKS, DRIVE_A, DRIVE_B]);
        assert!(outcomes[0].passed && outcomes[0].detail.contains("2 rows of 10 gates"), "{:?}", outcomes[0]);
        assert!(outcomes[1].passed && outcomes[1].detail.contains("1 row of 12 gates"), "{:?}", outcomes[1]);
        assert!(!outcomes[2].passed && outcomes[2].detail.starts_with("A lies 10 nm left of B"), "{:?}", outcomes[2]);
        assert_eq!(outcomes[2].check, "centroid tia_core drive b");
    }

    #[test]
    fn core_pair_without_its_label_or_gates_fails() {
        let mut cell = FlatCell::default();
        segment(&mut cell, &DRIVE_A, 0, 0, DRIVE, (0, 0));
        cell.texts.retain(|t| t.text != "d9a");
        let outcome = check(&cell, &DRIVE_A);
        assert!(!outcome.passed && outcome.detail == "no label d9a on Metal1 to Metal4", "{outcome:?}");

        let outcomes = check_all(&FlatCell::default(), &CORE);
        assert_eq!(outcomes.len(), 3);
        for (outcome, pair) in outcomes.iter().zip(&CORE) {
            assert!(!outcome.passed && outcome.check == pair.check_name() && outcome.detail.starts_with("no gates"), "{outcome:?}");
        }
    }
}
