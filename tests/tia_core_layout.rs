//! The drawn amplifier `tia_core` of the default design and of other requests, the device
//! lists that it must refuse, and the planted fault patches that signoff applies to it.

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use tilesizer::geom::{Layer, Rect};
use tilesizer::layout::tia_input::PairSize;
use tilesizer::layout::{tia_core, tia_fb, tia_input, Cell};
use tilesizer::pdk::{self, METAL1, METAL2, METAL3, METAL4, MIM, VIA2};
use tilesizer::size::circuit::{Capacitor, Cell as Owner, Circuit, Mosfet};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}


use common::REQUESTS;

/// Each request sized once for every test of the run
fn design(name: &str) -> &'static Circuit {
    static DESIGNS: [OnceLock<Circuit>; 4] = [const { OnceLock::new() }; 4];
    let k = REQUESTS.iter().position(|(n, _)| *n == name).unwrap_or_else(|| panic!("no request {name}"));
    DESIGNS[k].get_or_init(|| common::size_request("tia_core_layout", name, REQUESTS[k].1))
}

fn drawn(name: &str) -> Cell {
    let circuit = design(name);
    let (input, feedback) = instances(circuit);
    tia_core::draw(circuit, &input, &feedback).unwrap_or_else(|e| panic!("{name}: {e}"))
}

fn instances(circuit: &Circuit) -> (Cell, Cell) {
    let input = tia_input::draw(&PairSize::of(&circuit.input)).unwrap();
    let feedback = tia_fb::draw(circuit).unwrap();
    (input, feedback)
}

fn parts(circuit: &Circuit) -> (Vec<Mosfet>, Vec<Capacitor>) {
    let devices = circuit.devices().into_iter().filter(|d| d.cell == Owner::TiaCore).collect();
    let capacitors = circuit.capacitors().into_iter().filter(|c| c.cell == Owner::TiaCore).collect();
    (devices, capacitors)
}

fn nm(metres: f64) -> i64 {
    (metres * 1e9).round() as i64
}

fn metal_of(port: &str) -> Layer {
    match port {
        "vdd" => METAL4,
        "vss" => METAL1,
        "trim0" | "trim1" | "trim2" => METAL2,
        _ => METAL3,
    }
}

/// Each port's pin shape: a shape on its metal's pin datatype under a text of the port
fn pin_shapes(cell: &Cell, name: &str) -> BTreeMap<&'static str, Rect> {
    let mut found = BTreeMap::new();
    for port in tia_core::PORTS {
        let metal = metal_of(port);
        let label = cell.labels.iter().find(|l| l.text == port && l.layer.number == metal.number && (l.layer.datatype == pdk::TEXT_DATATYPE || l.layer.datatype == pdk::PIN_DATATYPE));
        let label = label.unwrap_or_else(|| panic!("{name}: {port} is not labelled on layer {}", metal.number));
        let shape = cell.on(pdk::pin_layer(metal)).find(|r| r.contains(label.x, label.y));
        let shape = shape.unwrap_or_else(|| panic!("{name}: {port} has no pin shape under its label at ({}, {})", label.x, label.y));
        found.insert(port, *shape);
    }
    found
}

fn assert_drawn(cell: &Cell, circuit: &Circuit, name: &str) {
    assert_eq!(cell.name, tia_core::CELL);

    // Ports, the feedback nodes on pins of their own
    let pins = pin_shapes(cell, name);
    for feedback in ["fbp", "fbn"] {
        for output in ["outp", "outn"] {
            assert!(!pins[feedback].touches(&pins[output]), "{name}: {feedback} is pinned on the shape of {output}, {:?}", pins[output]);
        }
    }
    for net in tia_core::LABELS {
        assert!(cell.labels.iter().any(|l| l.text == net), "{name}: no label {net}");
    }

    let off: Vec<_> = cell.shapes.iter().filter(|(_, r)| [r.x0, r.y0, r.x1, r.y1].iter().any(|v| v % pdk::GRID != 0)).take(3).collect();
    assert!(off.is_empty(), "{name}: shapes off the grid: {off:?}");
    let off: Vec<_> = cell.instances.iter().filter(|i| i.x % pdk::GRID != 0 || i.y % pdk::GRID != 0).map(|i| (&i.cell, i.x, i.y)).collect();
    assert!(off.is_empty(), "{name}: instances off the grid: {off:?}");

    // Instances and capacitors
    let mut placed: Vec<&str> = cell.instances.iter().map(|i| i.cell.as_str()).collect();
    placed.sort();
    assert_eq!(placed, vec![tia_fb::CELL, tia_input::CELL], "{name}");
    let (w, l) = circuit.cf.expect("the design has feedback capacitors");
    let plates: Vec<(i64, i64)> = cell.on(MIM).map(|r| (r.width(), r.height())).collect();
    assert_eq!(plates, vec![(nm(w), nm(l)); 2], "{name}: Cmim rectangles against Cf of {} um by {} um", w * 1e6, l * 1e6);
}

#[test]
fn default_core_has_its_ports_pinned_and_both_instances() {
    assert_drawn(&drawn("default"), design("default"), "default");
}

#[test]
fn other_requests_are_drawn() {
    for (name, _) in &REQUESTS[1..] {
        assert_drawn(&drawn(name), design(name), name);
    }
}

#[test]
fn device_lists_that_cannot_be_drawn_are_refused_by_name() {
    let circuit = design("default");
    let (input, feedback) = instances(circuit);
    let (devices, capacitors) = parts(circuit);
    tia_core::draw_parts(&devices, &capacitors, &input, &feedback).unwrap();
    let refused = |devices: &[Mosfet], capacitors: &[Capacitor]| tia_core::draw_parts(devices, capacitors, &input, &feedback).unwrap_err().to_string();
    let fingers = |name: &str| devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("the design holds {name}")).geometry.fingers;

    let mut stranger = devices.clone();
    stranger.iter_mut().find(|d| d.name == "M11a").unwrap().name = "M11x".to_string();
    let err = refused(&stranger, &capacitors);
    assert!(err.contains("M11x of the design has no place in tia_core"), "{err}");

    let no_sense: Vec<Mosfet> = devices.iter().filter(|d| d.name != "M8b").cloned().collect();
    let err = refused(&no_sense, &capacitors);
    assert!(err.contains("the design holds no M8b of tia_core"), "{err}");

    let mut odd = devices.clone();
    odd.iter_mut().find(|d| d.name == "M9a").unwrap().geometry.fingers = 1;
    let err = refused(&odd, &capacitors);
    assert!(err.contains("M9a (1)") && err.contains("even number"), "{err}");

    // unequal sinks in both orders
    for (name, other) in [("M3a", "M3b"), ("M3b", "M3a")] {
        let mut unequal = devices.clone();
        unequal.iter_mut().find(|d| d.name == name).unwrap().geometry.fingers += 2;
        let err = refused(&unequal, &capacitors);
        assert!(err.contains("M3a and M3b need one even number"), "{name} wider than {other}: {err}");
        assert!(err.contains(&format!("{}", fingers(name) + 2)), "{name} wider than {other}: {err}");
    }

    let no_capacitor: Vec<Capacitor> = capacitors.iter().filter(|c| c.name != "Cfa").cloned().collect();
    let err = refused(&devices, &no_capacitor);
    assert!(err.contains("the design holds no Cfa of tia_core"), "{err}");
}

/// Least Metal1 area, M1.d, in nm^2
const METAL1_AREA_MIN: i128 = 90_000;

/// Pairs of distinct Via2 cuts that overlap or stand closer than Vn.b
fn via2_clashes(cell: &Cell) -> Vec<(Rect, Rect)> {
    let mut cuts: Vec<Rect> = cell.on(VIA2).copied().collect();
    cuts.sort_by_key(|r| (r.x0, r.y0, r.x1, r.y1));
    cuts.dedup();
    let mut clashes = Vec::new();
    for (i, a) in cuts.iter().enumerate() {
        for b in cuts[i + 1..].iter().take_while(|b| b.x0 < a.x1 + pdk::VIA_SPACE) {
            let dx = (a.x0.max(b.x0) - a.x1.min(b.x1)).max(0);
            let dy = (a.y0.max(b.y0) - a.y1.min(b.y1)).max(0);
            if dx * dx + dy * dy < pdk::VIA_SPACE * pdk::VIA_SPACE {
                clashes.push((*a, *b));
            }
        }
    }
    clashes
}

/// Metal1 islands of the cell's own shapes below the least area: each island's box and area
fn small_metal1(cell: &Cell) -> Vec<(Rect, i128)> {
    let mut shapes: Vec<Rect> = cell.on(METAL1).copied().collect();
    shapes.sort_by_key(|r| r.x0);
    let mut parent: Vec<usize> = (0..shapes.len()).collect();
    fn root(parent: &mut [usize], mut k: usize) -> usize {
        while parent[k] != k {
            parent[k] = parent[parent[k]];
            k = parent[k];
        }
        k
    }
    // shapes that share an edge or an area join, shapes that meet at a corner do not
    for i in 0..shapes.len() {
        for j in i + 1..shapes.len() {
            let (a, b) = (shapes[i], shapes[j]);
            if b.x0 > a.x1 {
                break;
            }
            let x_overlap = a.x1.min(b.x1) - a.x0.max(b.x0);
            let y_overlap = a.y1.min(b.y1) - a.y0.max(b.y0);
            if x_overlap >= 0 && y_overlap >= 0 && (x_overlap > 0 || y_overlap > 0) {
                let (ra, rb) = (root(&mut parent, i), root(&mut parent, j));
                parent[ra] = rb;
            }
        }
    }
    let mut islands: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for k in 0..shapes.len() {
        let r = root(&mut parent, k);
        islands.entry(r).or_default().push(shapes[k]);
    }

    // exact areas only where no single shape reaches the limit
    let mut small = Vec::new();
    for island in islands.values().filter(|island| island.iter().all(|r| r.area() < METAL1_AREA_MIN)) {
        let mut xs: Vec<i64> = island.iter().flat_map(|r| [r.x0, r.x1]).collect();
        let mut ys: Vec<i64> = island.iter().flat_map(|r| [r.y0, r.y1]).collect();
        xs.sort();
        xs.dedup();
        ys.sort();
        ys.dedup();
        let mut area = 0i128;
        for x in xs.windows(2) {
            for y in ys.windows(2) {
                if island.iter().any(|r| r.x0 <= x[0] && x[1] <= r.x1 && r.y0 <= y[0] && y[1] <= r.y1) {
                    area += ((x[1] - x[0]) * (y[1] - y[0])) as i128;
                }
            }
        }
        if area < METAL1_AREA_MIN {
            small.push((island.iter().copied().reduce(|a, b| a.union(&b)).unwrap(), area));
        }
    }
    small
}

#[test]
fn layout_checks_find_cuts_too_close_and_metal1_too_small() {
    let mut cell = Cell::new("probe");
    let cut = |x: i64| Rect::new(x, 0, x + pdk::VIA_SIZE, pdk::VIA_SIZE);
    for x in [0, 0, pdk::VIA_SIZE + pdk::VIA_SPACE] {
        cell.add(VIA2, cut(x));
    }
    assert!(via2_clashes(&cell).is_empty(), "a repeated cut and one at Vn.b");
    cell.add(VIA2, cut(-pdk::VIA_SIZE - pdk::VIA_SPACE + pdk::GRID));
    cell.add(VIA2, cut(25));
    assert_eq!(via2_clashes(&cell).len(), 2 + 1, "one cut 5 nm too close, one 25 nm over the first two");

    let mut cell = Cell::new("probe");
    cell.add(METAL1, Rect::new(0, 0, 300, 300));
    cell.add(METAL1, Rect::new(1000, 0, 1290, 260));
    cell.add(METAL1, Rect::new(1000, 0, 1290, 300));
    cell.add(METAL1, Rect::new(2000, 0, 2150, 300));
    cell.add(METAL1, Rect::new(2150, 0, 2300, 300));
    cell.add(METAL1, Rect::new(3000, 0, 3150, 300));
    cell.add(METAL1, Rect::new(3150, 300, 3300, 600));
    let small = small_metal1(&cell);
    assert_eq!(small, vec![(Rect::new(1000, 0, 1290, 300), 87_000), (Rect::new(3000, 0, 3150, 300), 45_000), (Rect::new(3150, 300, 3300, 600), 45_000)]);
}

#[test]
fn via2_cuts_keep_their_space_in_the_default_core() {
    let clashes = via2_clashes(&drawn("default"));
    assert!(clashes.is_empty(), "{} pairs of Via2 cuts too close: {:?}", clashes.len(), &clashes[..clashes.len().min(3)]);
}

#[test]
fn via2_cuts_keep_their_space_in_other_requests() {
    let mut found = Vec::new();
    for (name, _) in &REQUESTS[1..] {
        let clashes = via2_clashes(&drawn(name));
        if !clashes.is_empty() {
            found.push(format!("{name}: {} pairs, first {:?}", clashes.len(), clashes[0]));
        }
    }
    assert!(found.is_empty(), "Via2 cuts too close: {found:?}");
}

#[test]
fn metal1_islands_meet_the_least_area() {
    let mut found = Vec::new();
    for (name, _) in &REQUESTS {
        let small = small_metal1(&drawn(name));
        if !small.is_empty() {
            found.push(format!("{name}: {} islands, first {:?}", small.len(), small[0]));
        }
    }
    assert!(found.is_empty(), "Metal1 below 0.09 um2: {found:?}");
}

fn applies(patch: &str) -> Result<(), String> {
    let path = Path::new("tests/faults").join(patch);
    let output = Command::new("git").current_dir(root()).args(["apply", "--check"]).arg(&path).output().map_err(|e| format!("git: {e}"))?;
    if output.status.success() {
        Ok(())
    } else {
        Err(String::from_utf8_lossy(&output.stderr).into_owned())
    }
}

#[test]
fn fault_patches_apply_to_the_tree() {
    for patch in ["clamp_open.patch", "xk_runaway.patch", "startup_removed.patch", "r1_half.patch"] {
        assert!(root().join("tests/faults").join(patch).is_file(), "{patch} is missing");
        applies(patch).unwrap_or_else(|e| panic!("{patch} does not apply: {e}"));
    }
    // a patch that is not there must fail the check
    assert!(applies("no_such.patch").is_err());
}
