//! Common centroid of the input pair. Every gate is given to a device by the label of its
//! net, gates on one piece of Activ form a row, and the gate-area centroids of the two
//! devices must meet within one grid step while every row ends in a dummy at both sides.

use std::collections::BTreeMap;

use super::gds::{point_um, FlatCell};
use super::nets::{metal_of_text, Nets, UnionFind};
use super::plane::{Gate, Plane};
use super::Outcome;
use crate::geom::{um, Rect};
use crate::pdk::{self, ACTIV, GATPOLY};

const NAME: &str = "centroid";

pub const DEVICE_A: &str = "inp";
pub const DEVICE_B: &str = "inn";
pub const DUMMY: &str = "tail";

/// Largest distance between the two centroids, in each axis
pub const TOLERANCE: i64 = pdk::GRID;

// Plane bits
const A: u16 = 1;
const G: u16 = 2;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Role {
    A,
    B,
    Dummy,
}

impl Role {
    fn label(self) -> &'static str {
        match self {
            Role::A => "a gate on inp (A)",
            Role::B => "a gate on inn (B)",
            Role::Dummy => "a dummy",
        }
    }
}

pub fn check(cell: &FlatCell) -> Outcome {
    let shapes = || cell.on(GATPOLY).iter().chain(cell.on(ACTIV));
    let Some(bbox) = shapes().copied().reduce(|a, b| a.union(&b)) else {
        return Outcome::fail(NAME, "no gates (no GatPoly or Activ shapes)".to_string());
    };
    let mut plane = Plane::new(bbox, shapes());
    plane.paint(A, cell.on(ACTIV));
    plane.paint(G, cell.on(GATPOLY));
    let gates: Vec<Gate> = plane.components(|bits| bits & (A | G) == A | G).into_iter().map(|cells| Gate::new(&plane, cells)).collect();
    if gates.is_empty() {
        return Outcome::fail(NAME, "no gates (no GatPoly over Activ)".to_string());
    }

    // Labels the devices are found by
    let nets = Nets::extract(cell);
    for name in [DEVICE_A, DEVICE_B, DUMMY] {
        if nets.labelled(name) {
            continue;
        }
        let reason = match nets.floating.iter().find(|t| t.text == name) {
            Some(t) => format!("the label {name} at {} sits on no {} shape", point_um((t.x, t.y)), metal_of_text(t.layer).unwrap()),
            None => format!("no label {name} on Metal1, Metal2 or Metal3"),
        };
        return Outcome::fail(NAME, reason);
    }

    // Device of every gate
    let mut problems = Vec::new();
    let mut unassigned: BTreeMap<Stray, (usize, (i64, i64))> = BTreeMap::new();
    let mut roles = Vec::with_capacity(gates.len());
    for gate in &gates {
        let net = nets.net_over(GATPOLY, &plane.rect(gate.cells[0])).expect("a gate lies on GatPoly");
        let stray = match nets.names(net).as_slice() {
            [name] if *name == DEVICE_A => Ok(Role::A),
            [name] if *name == DEVICE_B => Ok(Role::B),
            [name] if *name == DUMMY => Ok(Role::Dummy),
            [] => Err(Stray::NoLabel),
            [name] => Err(Stray::Foreign(name.to_string())),
            names => Err(Stray::Short(names.join(" and "))),
        };
        match stray {
            Ok(role) => roles.push(Some(role)),
            Err(stray) => {
                unassigned.entry(stray).or_insert((0, gate.point(&plane))).0 += 1;
                roles.push(None);
            }
        }
    }
    for (stray, (count, at)) in unassigned {
        problems.push(stray.text(count, at));
    }

    // Rows: gates on one connected piece of Activ, ordered by x
    let activ = cell.on(ACTIV);
    let indexed: Vec<(usize, Rect)> = activ.iter().copied().enumerate().collect();
    let mut uf = UnionFind::new(activ.len());
    super::nets::join(&mut uf, &indexed, &indexed, super::nets::same_layer);
    let mut rows: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for (k, gate) in gates.iter().enumerate() {
        let cell_rect = plane.rect(gate.cells[0]);
        let piece = activ.iter().position(|r| r.x0 <= cell_rect.x0 && cell_rect.x1 <= r.x1 && r.y0 <= cell_rect.y0 && cell_rect.y1 <= r.y1).expect("a gate lies on Activ");
        rows.entry(uf.find(piece)).or_default().push(k);
    }
    let mut row_list: Vec<Vec<usize>> = rows.into_values().collect();
    for row in &mut row_list {
        row.sort_by(|&a, &b| gates[a].centre().0.total_cmp(&gates[b].centre().0));
    }
    row_list.sort_by_key(|row| std::cmp::Reverse(gates[row[0]].bbox.y1));
    for row in &row_list {
        let extent = row.iter().map(|&k| gates[k].bbox).reduce(|a, b| a.union(&b)).unwrap();
        let y = um((extent.y0 + extent.y1) / 2);
        for (end, k) in [("begins", row[0]), ("ends", *row.last().unwrap())] {
            if let Some(role) = roles[k].filter(|r| *r != Role::Dummy) {
                problems.push(format!("the row at y {y} um {end} with {}, not a dummy", role.label()));
            }
        }
    }

    // Centroids
    let pick = |role: Role| -> Vec<&Gate> { gates.iter().zip(&roles).filter(|(_, r)| **r == Some(role)).map(|(g, _)| g).collect() };
    let (a, b) = (pick(Role::A), pick(Role::B));
    let dummies = pick(Role::Dummy).len();
    let mut row_sizes: Vec<String> = row_list.iter().map(|row| row.len().to_string()).collect();
    row_sizes.dedup();
    let mut figures = format!("{} rows of {} gates, {dummies} dummies", row_list.len(), row_sizes.join(" and "));
    if a.is_empty() || b.is_empty() {
        for (gates, device) in [(&a, "A (inp)"), (&b, "B (inn)")] {
            if gates.is_empty() {
                problems.push(format!("device {device} has no gates"));
            }
        }
    } else {
        let (ca, cb) = (Centroid::of(&a), Centroid::of(&b));
        figures = format!(
            "A (inp) {} gates at {}, B (inn) {} gates at {}, A minus B {} nm in x and {} nm in y; {figures}",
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
        Outcome::pass(NAME, format!("{figures}, every row ends in a dummy at both sides"))
    } else {
        Outcome::fail(NAME, format!("{}; {figures}", problems.join("; ")))
    }
}

/// Gates that belong to neither device nor the dummies
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Stray {
    NoLabel,
    Foreign(String),
    Short(String),
}

impl Stray {
    fn text(&self, count: usize, at: (i64, i64)) -> String {
        let (subject, verb, be) = if count == 1 {
            (format!("a gate at {}", point_um(at)), "reaches", "is")
        } else {
            (format!("{count} gates (one at {})", point_um(at)), "reach", "are")
        };
        match self {
            Stray::NoLabel => format!("{subject} {verb} no label"),
            Stray::Foreign(name) => format!("{subject} {be} on {name}, not inp, inn or tail"),
            Stray::Short(names) => format!("{subject} {be} on one net labelled {names}"),
        }
    }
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

    /// A gate on a row at `y`, with its own contact, Metal1 pad and label above the row
    fn gate(cell: &mut FlatCell, x: i64, y: i64, net: &str) {
        cell.add(GATPOLY, Rect::new(x, y - 100, x + L, y + W + 300));
        cell.add(CONT, Rect::new(x + 20, y + W + 120, x + 180, y + W + 280));
        cell.add(METAL1, Rect::new(x, y + W + 100, x + L, y + W + 300));
        cell.texts.push(Text { layer: pdk::text_layer(METAL1), text: net.to_string(), x: x + L / 2, y: y + W + 200 });
    }

    /// Two rows, A B B A over B A A B, dummies at the ends; A moved by (dx_a, 0), B by (dx_b, 0)
    fn pair(dx_a: i64, dx_b: i64) -> FlatCell {
        let mut cell = FlatCell::default();
        for (y, pattern) in [(0, "DABBAD"), (-3000, "DBAABD")] {
            cell.add(ACTIV, Rect::new(-500, y, 6000, y + W));
            for (k, device) in pattern.chars().enumerate() {
                let x = k as i64 * 1000;
                match device {
                    'A' => gate(&mut cell, x + dx_a, y, DEVICE_A),
                    'B' => gate(&mut cell, x + dx_b, y, DEVICE_B),
                    _ => gate(&mut cell, x, y, DUMMY),
                }
            }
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
        let outcome = check(&pair(0, 0));
        assert!(outcome.passed, "{outcome:?}");
        assert!(outcome.detail.contains("A (inp) 4 gates") && outcome.detail.contains("4 dummies"), "{outcome:?}");
    }

    #[test]
    fn one_step_inside_the_tolerance_passes() {
        assert!(check(&pair(-5, 0)).passed);
        assert!(check(&pair(0, -5)).passed);
    }

    #[test]
    fn one_step_past_the_tolerance_fails() {
        let outcome = check(&pair(-10, 0));
        assert!(!outcome.passed);
        assert!(outcome.detail.starts_with("A lies 10 nm left of B"), "{outcome:?}");
        let outcome = check(&pair(0, -10));
        assert!(!outcome.passed);
        assert!(outcome.detail.starts_with("B lies 10 nm left of A"), "{outcome:?}");
    }

    #[test]
    fn offset_in_y_names_the_lower_device() {
        let mut cell = FlatCell::default();
        for (y, pattern) in [(0, "DAAD"), (-3000, "DBBD")] {
            cell.add(ACTIV, Rect::new(-500, y, 4000, y + W));
            for (k, device) in pattern.chars().enumerate() {
                let net = match device {
                    'A' => DEVICE_A,
                    'B' => DEVICE_B,
                    _ => DUMMY,
                };
                gate(&mut cell, k as i64 * 1000, y, net);
            }
        }
        let outcome = check(&cell);
        assert!(outcome.detail.starts_with("B lies 3000 nm below A"), "{outcome:?}");
    }

    #[test]
    fn row_without_its_left_dummy_fails() {
        let mut cell = pair(0, 0);
        let first = cell.shapes[&GATPOLY].iter().position(|r| r.x0 == 0 && r.y0 == -100).unwrap();
        cell.shapes.get_mut(&GATPOLY).unwrap().remove(first);
        let outcome = check(&cell);
        assert!(!outcome.passed);
        assert!(outcome.detail.contains("the row at y 0.5 um begins with a gate on inp (A), not a dummy"), "{outcome:?}");
    }

    #[test]
    fn unlabelled_and_foreign_gates_fail() {
        let mut cell = pair(0, 0);
        cell.add(GATPOLY, Rect::new(5300, -100, 5400, W + 100));
        let outcome = check(&cell);
        assert!(outcome.detail.starts_with("a gate at (5.35, 0.5") && outcome.detail.contains("reaches no label"), "{outcome:?}");

        let mut cell = pair(0, 0);
        cell.texts.iter_mut().find(|t| t.text == DUMMY).unwrap().text = "xa".to_string();
        let outcome = check(&cell);
        assert!(outcome.detail.contains("is on xa, not inp, inn or tail"), "{outcome:?}");
    }

    #[test]
    fn missing_label_or_device_fails() {
        let mut cell = pair(0, 0);
        cell.texts.retain(|t| t.text != DEVICE_B);
        assert!(check(&cell).detail.contains("no label inn"));
        assert!(!check(&FlatCell::default()).passed);
    }
}
