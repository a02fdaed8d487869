//! The drawn front end `tia` of the default design and of other requests, and the cells
//! around which it cannot be drawn.

mod common;

use std::sync::OnceLock;

use tilesizer::geom::{Layer, Rect};
use tilesizer::layout::tia_input::PairSize;
use tilesizer::layout::{iref, tia, tia_core, tia_fb, tia_input, Cell, Label};
use tilesizer::pdk::{self, METAL1, METAL2, METAL3, METAL4, METAL5};

use common::REQUESTS;


/// The drawn cells of a request: tia_input, tia_fb, iref and tia_core
struct Drawn {
    input: Cell,
    feedback: Cell,
    reference: Cell,
    core: Cell,
}

fn cells(name: &str) -> &'static Drawn {
    static DRAWN: [OnceLock<Drawn>; 4] = [const { OnceLock::new() }; 4];
    let k = REQUESTS.iter().position(|(n, _)| *n == name).unwrap_or_else(|| panic!("no request {name}"));
    DRAWN[k].get_or_init(|| {
        let circuit = common::size_request("tia_layout", name, REQUESTS[k].1);
        let input = tia_input::draw(&PairSize::of(&circuit.input)).unwrap();
        let feedback = tia_fb::draw(&circuit).unwrap();
        let reference = iref::draw(&circuit).unwrap();
        let core = tia_core::draw(&circuit, &input, &feedback).unwrap();
        Drawn { input, feedback, reference, core }
    })
}

fn front_end(drawn: &Drawn, core: &Cell, reference: &Cell) -> anyhow::Result<Cell> {
    tia::draw(core, reference, &[&drawn.input, &drawn.feedback])
}

fn metal_of(port: &str) -> Layer {
    match port {
        "vdd" => METAL4,
        "vss" => METAL1,
        "trim0" | "trim1" | "trim2" => METAL2,
        _ => METAL3,
    }
}

fn assert_drawn(cell: &Cell, drawn: &Drawn, name: &str) {
    assert_eq!(cell.name, tia::CELL);

    // The box starts at the origin, as the LEF abstract gives it
    let bbox = cell.bbox().unwrap();
    assert_eq!((bbox.x0, bbox.y0), (0, 0), "{name}: the box starts at ({}, {}) um", bbox.x0, bbox.y0);
    let core = cell.instances.iter().find(|i| i.cell == tia_core::CELL).unwrap_or_else(|| panic!("{name}: no tia_core"));

    // Every port pinned in this cell on the metal where tia_core has it
    let core_pins: Vec<(String, Layer, Rect)> = drawn.core.pins().into_iter().map(|(n, layer, r)| (n, layer, r.shifted(core.x, core.y))).collect();
    for port in tia::PORTS {
        let metal = metal_of(port);
        let label = cell.labels.iter().find(|l| l.text == port && l.layer == pdk::text_layer(metal));
        let label = label.unwrap_or_else(|| panic!("{name}: {port} is not labelled on {metal}"));
        let shape = cell.on(pdk::pin_layer(metal)).find(|r| r.contains(label.x, label.y));
        let shape = shape.unwrap_or_else(|| panic!("{name}: {port} has no pin shape under its label"));
        assert!(cell.on(metal).any(|r| r == shape), "{name}: the pin of {port} has no {metal} of this cell under it");
        assert!(core_pins.iter().any(|(n, layer, r)| n == port && *layer == metal && r == shape), "{name}: {port} is pinned off tia_core's pin");
    }
    let texts: Vec<&str> = cell.labels.iter().map(|l| l.text.as_str()).collect();
    assert_eq!(texts.len(), tia::PORTS.len(), "{name}: labels {texts:?}");

    // tia_core upright at the bottom left, iref turned over on top of it and clear of it
    assert_eq!(cell.instances.len(), 2, "{name}");
    let reference = cell.instances.iter().find(|i| i.cell == iref::CELL).unwrap_or_else(|| panic!("{name}: no iref"));
    assert!(!core.reflected, "{name}: tia_core is turned over");
    assert_eq!((core.bbox.x0, core.bbox.y0), (0, 0), "{name}: tia_core is not at the bottom left");
    assert!(reference.reflected, "{name}: iref is upright");
    assert!(reference.bbox.y0 >= core.bbox.y1 + 2000, "{name}: iref at {} um over tia_core's top at {} um", reference.bbox.y0, core.bbox.y1);
    assert_eq!(reference.bbox.x1, core.bbox.x1, "{name}: iref is not flush with tia_core's right side");

    let off: Vec<_> = cell.shapes.iter().filter(|(_, r)| [r.x0, r.y0, r.x1, r.y1].iter().any(|v| v % pdk::GRID != 0)).take(3).collect();
    assert!(off.is_empty(), "{name}: shapes off the grid: {off:?}");
    assert!(cell.instances.iter().all(|i| i.x % pdk::GRID == 0 && i.y % pdk::GRID == 0), "{name}: an instance off the grid");

    // The bias lines drop on Metal5 and stay off the input pair
    let input = drawn.core.instances.iter().find(|i| i.cell == tia_input::CELL).expect("tia_core places tia_input").bbox.shifted(core.x, core.y);
    let drops: Vec<&Rect> = cell.on(METAL5).filter(|r| r.height() > r.width()).collect();
    assert!(drops.len() >= 4, "{name}: {} drops on Metal5", drops.len());
    assert!(drops.iter().all(|r| r.intersection(&input).is_none()), "{name}: a bias line crosses tia_input");
}

#[test]
fn default_front_end_pins_its_ports_over_both_cells() {
    let drawn = cells("default");
    let cell = front_end(drawn, &drawn.core, &drawn.reference).unwrap();
    assert_drawn(&cell, drawn, "default");

    // the box of the default design, against the budget of 35,000 um2
    let bbox = cell.bbox().unwrap();
    assert!(bbox.area() < 35_000 * 1_000_000, "{} um2", bbox.area() / 1_000_000);
}

#[test]
fn other_requests_are_drawn() {
    for (name, _) in &REQUESTS[1..] {
        let drawn = cells(name);
        let cell = front_end(drawn, &drawn.core, &drawn.reference).unwrap_or_else(|e| panic!("{name}: {e}"));
        assert_drawn(&cell, drawn, name);
    }
}

/// A copy of a cell without the text of one port, so that the port has no pin
fn unlabelled(cell: &Cell, port: &str) -> Cell {
    let mut copy = cell.clone();
    copy.labels.retain(|l: &Label| l.text != port);
    copy
}

#[test]
fn cells_that_cannot_be_joined_are_refused_by_name() {
    let drawn = cells("default");
    let refused = |core: &Cell, reference: &Cell| front_end(drawn, core, reference).unwrap_err().to_string();

    for port in ["gp", "vb11", "fbp", "vdd"] {
        let err = refused(&unlabelled(&drawn.core, port), &drawn.reference);
        assert!(err.contains(&format!("tia_core has no pin {port}")), "{port}: {err}");
    }
    let err = refused(&drawn.core, &unlabelled(&drawn.reference, "gn3"));
    assert!(err.contains("iref has no pin gn3"), "{err}");

    // Metal5 over all of tia_core leaves the bias lines no way down
    let mut covered = drawn.core.clone();
    covered.add(METAL5, covered.bbox().unwrap());
    let err = refused(&covered, &drawn.reference);
    assert!(err.contains("no clear way for vb11"), "{err}");

    // Metal4 over all of tia_core leaves the feedback pins no way to the outputs
    let mut covered = drawn.core.clone();
    covered.add(METAL4, covered.bbox().unwrap());
    let err = refused(&covered, &drawn.reference);
    assert!(err.contains("no clear way on Metal4 from fbp to outp"), "{err}");

    // a bias track in iref that is not on Metal3
    let mut moved = drawn.reference.clone();
    for label in moved.labels.iter_mut().filter(|l| l.text == "vcp") {
        label.layer = pdk::text_layer(METAL2);
    }
    let r = drawn.reference.pins().into_iter().find(|(n, _, _)| n == "vcp").unwrap().2;
    moved.add(pdk::pin_layer(METAL2), r);
    let err = refused(&drawn.core, &moved);
    assert!(err.contains("vcp of iref is not on a Metal3 track"), "{err}");
}
