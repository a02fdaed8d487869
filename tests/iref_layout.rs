//! The drawn reference `iref` of the default design and of other requests: every port on
//! metal, the inner nets of our checks labelled, every shape on the grid, the pair in two
//! rows of three segments, and the device lists that it must refuse or draw without MS.

mod common;

use std::collections::BTreeMap;
use std::fs;
use std::path::PathBuf;
use std::process::Command;

use tilesizer::layout::{iref, Cell};
use tilesizer::pdk::{self, ACTIV, METAL1, METAL3, METAL4};
use tilesizer::size::circuit::{Cell as Owner, Circuit, Mosfet, Resistor};

fn sized(name: &str, args: &[&str]) -> Circuit {
    let out = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("iref_layout").join(name);
    let _ = fs::remove_dir_all(&out);
    let tables = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/lut");
    let output = Command::new(env!("CARGO_BIN_EXE_tilesizer")).args(["size", "tia", "--lut"]).arg(&tables).arg("--out").arg(&out).args(args).output().unwrap();
    assert!(output.status.success(), "size failed: {}", String::from_utf8_lossy(&output.stderr));
    Circuit::read(&out.join("tia/design.json")).unwrap()
}

fn parts(circuit: &Circuit) -> (Vec<Mosfet>, Vec<Resistor>) {
    let devices = circuit.devices().into_iter().filter(|d| d.cell == Owner::Iref).collect();
    let resistors = circuit.resistors().into_iter().filter(|r| r.cell == Owner::Iref).collect();
    (devices, resistors)
}

fn pins(cell: &Cell) -> BTreeMap<String, i16> {
    cell.labels.iter().filter(|l| l.layer.datatype == pdk::PIN_DATATYPE || l.layer.datatype == pdk::TEXT_DATATYPE).map(|l| (l.text.clone(), l.layer.number)).collect()
}

fn assert_drawn(cell: &Cell, name: &str) {
    let labels = pins(cell);
    for (port, metal) in [("vdd", METAL4), ("vss", METAL1), ("gp", METAL3), ("vcp", METAL3), ("gn3", METAL3), ("vb11", METAL3), ("gn", METAL3), ("rs", METAL3)] {
        assert_eq!(labels.get(port), Some(&metal.number), "{name}: {port} is not labelled on layer {}", metal.number);
    }
    for port in iref::PORTS {
        assert!(cell.shapes.iter().any(|(layer, r)| layer.datatype == pdk::PIN_DATATYPE && cell.labels.iter().any(|l| l.text == port && r.contains(l.x, l.y))), "{name}: {port} has no pin shape under its label");
    }
    let off: Vec<_> = cell.shapes.iter().filter(|(_, r)| [r.x0, r.y0, r.x1, r.y1].iter().any(|v| v % pdk::GRID != 0)).take(3).collect();
    assert!(off.is_empty(), "{name}: shapes off the grid: {off:?}");
}

/// Active areas as long as the pair's segments, from the finger counts of the design
fn pair_segments(cell: &Cell, circuit: &Circuit) -> usize {
    let pitch = |fingers: u32| (fingers as i64 + 2) * 2380 - 380 + 2 * 340;
    let lengths = [pitch(circuit.pair_unit.fingers / 2), pitch(circuit.pair_wide.fingers / 4)];
    cell.on(ACTIV).filter(|r| lengths.contains(&r.width()) && r.height() == (circuit.pair_unit.finger_width * 1e9).round() as i64).count()
}

#[test]
fn default_reference_has_its_ports_on_metal_and_the_pair_in_six_segments() {
    let circuit = Circuit::read(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/tia/design.json")).expect("make size writes the design file");
    let cell = iref::draw(&circuit).unwrap();
    assert_drawn(&cell, "default");
    assert_eq!(pair_segments(&cell, &circuit), 6);
    // R_s on the 10 nm grid
    assert_eq!((circuit.rs.l * 1e9).round() as i64 % 10, 0, "R_s of {} um", circuit.rs.l * 1e6);
}

#[test]
fn other_requests_are_drawn() {
    let circuits = [("ib60u", sized("ib60u", &["--ib", "60u"])), ("rf20k", common::first_candidate("rf20k")), ("x005", common::first_candidate("x005"))];
    for (name, circuit) in circuits {
        let cell = iref::draw(&circuit).unwrap_or_else(|e| panic!("{name}: {e}"));
        assert_drawn(&cell, name);
        assert_eq!(pair_segments(&cell, &circuit), 6, "{name}");
    }
}

#[test]
fn reference_without_the_start_up_device_is_drawn_smaller() {
    let circuit = Circuit::read(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/tia/design.json")).unwrap();
    let (devices, resistors) = parts(&circuit);
    let whole = iref::draw_parts(&devices, &resistors).unwrap();
    let without: Vec<Mosfet> = devices.iter().filter(|d| d.name != "MS").cloned().collect();
    let faulty = iref::draw_parts(&without, &resistors).unwrap();
    assert_drawn(&faulty, "without MS");
    assert_eq!(faulty.on(ACTIV).count() + 1, whole.on(ACTIV).count());
}

#[test]
fn device_lists_that_cannot_be_drawn_are_refused_by_name() {
    let circuit = Circuit::read(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/tia/design.json")).unwrap();
    let (devices, resistors) = parts(&circuit);

    let mut stranger = devices.clone();
    stranger.iter_mut().find(|d| d.name == "MS").unwrap().name = "MX".to_string();
    let err = iref::draw_parts(&stranger, &resistors).unwrap_err().to_string();
    assert!(err.contains("MX of the design has no place in iref"), "{err}");

    let no_pair: Vec<Mosfet> = devices.iter().filter(|d| d.name != "MN2").cloned().collect();
    let err = iref::draw_parts(&no_pair, &resistors).unwrap_err().to_string();
    assert!(err.contains("the design holds no MN2 of iref"), "{err}");

    let mut odd = devices.clone();
    odd.iter_mut().find(|d| d.name == "MN1").unwrap().geometry.fingers = 14;
    let err = iref::draw_parts(&odd, &resistors).unwrap_err().to_string();
    assert!(err.contains("MN1 in a multiple of 4 fingers") && err.contains("not 14 and 64"), "{err}");

    let err = iref::draw_parts(&devices, &[]).unwrap_err().to_string();
    assert!(err.contains("no R_s"), "{err}");
}
