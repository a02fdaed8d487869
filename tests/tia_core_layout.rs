//! The drawn amplifier `tia_core` of the default design and of other requests, the device
//! lists that it must refuse, and the planted fault patches that signoff applies to it.

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use tilesizer::geom::{Layer, Rect};
use tilesizer::layout::tia_input::PairSize;
use tilesizer::layout::{tia_core, tia_fb, tia_input, Cell};
use tilesizer::pdk::{self, METAL1, METAL2, METAL3, METAL4, MIM};
use tilesizer::size::circuit::{Capacitor, Cell as Owner, Circuit, Mosfet};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// One search thread, so that two tests sizing at once keep to two cores
fn sized(name: &str, args: &[&str]) -> Circuit {
    let out = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("tia_core_layout").join(name);
    let _ = fs::remove_dir_all(&out);
    let output = Command::new(env!("CARGO_BIN_EXE_tilesizer")).args(["size", "tia", "--jobs", "1", "--lut"]).arg(root().join("build/lut")).arg("--out").arg(&out).args(args).output().unwrap();
    assert!(output.status.success(), "{name}: size failed: {}", String::from_utf8_lossy(&output.stderr));
    Circuit::read(&out.join("tia/design.json")).unwrap()
}

fn default_design() -> &'static Circuit {
    static DESIGN: OnceLock<Circuit> = OnceLock::new();
    DESIGN.get_or_init(|| sized("default", &[]))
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
        let shape = cell.on(pdk::pin_layer(metal)).find(|r| r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1);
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
    let circuit = default_design();
    let (input, feedback) = instances(circuit);
    let cell = tia_core::draw(circuit, &input, &feedback).unwrap();
    assert_drawn(&cell, circuit, "default");
}

#[test]
fn other_requests_are_drawn() {
    for (name, args) in [("rf20k", vec!["--rf", "20k"]), ("ib60u", vec!["--ib", "60u"]), ("x005", vec!["--x", "0.05", "--k", "12"])] {
        let circuit = sized(name, &args);
        let (input, feedback) = instances(&circuit);
        let cell = tia_core::draw(&circuit, &input, &feedback).unwrap_or_else(|e| panic!("{name}: {e}"));
        assert_drawn(&cell, &circuit, name);
    }
}

#[test]
fn device_lists_that_cannot_be_drawn_are_refused_by_name() {
    let circuit = default_design();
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
