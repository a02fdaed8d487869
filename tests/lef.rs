//! The LEF abstract of the default design: true of its layout, read back by lef21 and by
//! OpenROAD, and refused with one line for a layout that it cannot describe.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

use gds21::{GdsElement, GdsLibrary};
use tilesizer::check::gds;
use tilesizer::check::plane::Plane;
use tilesizer::geom::{Layer, Rect};
use tilesizer::lef::{self, Abstract, METALS};
use tilesizer::netlist::{Direction, Role, TIA_PORT_TABLE};

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("lef").join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn tilesizer(args: &[&str], paths: &[&Path]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_tilesizer"));
    command.current_dir(env!("CARGO_MANIFEST_DIR")).args(args);
    for path in paths {
        command.arg(path);
    }
    command.output().unwrap()
}

/// The default design drawn into a folder of this test's own, from build/tia/design.json
fn drawn() -> &'static Path {
    static GDS: OnceLock<PathBuf> = OnceLock::new();
    GDS.get_or_init(|| {
        let dir = scratch("drawn");
        let output = tilesizer(&["layout", "tia", "--gds"], &[&dir.join("tia.gds"), Path::new("--netlist"), &dir.join("tia_input.spice")]);
        assert!(output.status.success(), "layout failed: {}", String::from_utf8_lossy(&output.stderr));
        dir.join("tia.gds")
    })
}

fn lef_of(gds: &Path, out: &Path) -> Output {
    tilesizer(&["lef", "tia", "--gds"], &[gds, Path::new("--out"), out])
}

fn abstract_of_default() -> Abstract {
    lef::read(drawn(), "tia", &TIA_PORT_TABLE).unwrap()
}


fn overlap(a: &[Rect], b: &[Rect]) -> i128 {
    a.iter().flat_map(|x| b.iter().filter_map(move |y| x.intersection(y))).map(|r| r.area()).sum()
}

/// The default abstract written into a folder of the test's own
fn written(name: &str) -> (Abstract, PathBuf) {
    let view = abstract_of_default();
    let path = scratch(name).join("tia.lef");
    lef::write(&path, &view).unwrap();
    (view, path)
}

/// The words of LEF for a port's direction and use
fn direction(d: Direction) -> &'static str {
    match d {
        Direction::Input => "INPUT",
        Direction::Output => "OUTPUT",
        Direction::Inout => "INOUT",
    }
}

fn role(r: Role) -> &'static str {
    match r {
        Role::Power => "POWER",
        Role::Ground => "GROUND",
        Role::Analog => "ANALOG",
        Role::Signal => "SIGNAL",
    }
}

/// Area of `target` that none of `rects` covers, counted once where shapes overlap
fn uncovered(target: &[Rect], rects: &[Rect]) -> i128 {
    let Some(frame) = target.iter().chain(rects).copied().reduce(|a, b| a.union(&b)) else { return 0 };
    let mut plane = Plane::new(frame, target.iter().chain(rects));
    plane.paint(1, target);
    plane.paint(2, rects);
    (0..plane.len()).filter(|&k| plane.bits(k) == 1).map(|k| plane.rect(k).area()).sum()
}

#[test]
fn default_abstract_is_true_of_its_layout() {
    let view = abstract_of_default();
    let metals: Vec<Layer> = METALS.iter().map(|(m, _)| *m).collect();
    let flat = gds::load(drawn(), "tia", &metals).unwrap();
    let frame = Rect::new(0, 0, view.width, view.height);

    // One pin a port, with the direction and use of the port table
    assert_eq!(view.pins.len(), TIA_PORT_TABLE.len());
    for (pin, port) in view.pins.iter().zip(&TIA_PORT_TABLE) {
        assert_eq!(pin.port, *port);
        assert!(frame.intersection(&pin.rect) == Some(pin.rect), "{} outside the box", port.name);
    }
    let metal_of = |name: &str| view.pins.iter().find(|p| p.port.name == name).unwrap().metal;
    assert_eq!((metal_of("vdd"), metal_of("vss"), metal_of("inp"), metal_of("trim0")), (METALS[3].0, METALS[0].0, METALS[2].0, METALS[1].0));

    // Pins and obstructions cover every metal shape, and never each other
    for (metal, name) in METALS {
        let shapes = flat.on(metal);
        let pins: Vec<Rect> = view.pins.iter().filter(|p| p.metal == metal).map(|p| p.rect).collect();
        let obstructions = view.obstructions.get(&metal).cloned().unwrap_or_default();
        assert_eq!(shapes.is_empty(), obstructions.is_empty(), "{name}");
        let cover: Vec<Rect> = obstructions.iter().chain(&pins).copied().collect();
        assert_eq!(uncovered(shapes, &cover), 0, "{name}: metal under no pin or obstruction");
        assert_eq!(overlap(&obstructions, &pins), 0, "{name}: an obstruction over a pin");
        assert!(obstructions.iter().all(|r| frame.intersection(r) == Some(*r)), "{name}: an obstruction outside the box");
        // the obstructions cover metal and nothing more
        assert_eq!(uncovered(&obstructions, shapes), 0, "{name}: an obstruction off the metal");
    }

    // Each pin can be reached from the metal above over at least 1 um of its length
    for pin in &view.pins {
        let k = metals.iter().position(|m| *m == pin.metal).unwrap();
        let above = view.obstructions.get(&metals[k + 1]).cloned().unwrap_or_default();
        let free = pin.rect.area() - overlap(&[pin.rect], &above);
        let width = pin.rect.width().min(pin.rect.height()) as i128;
        assert!(free >= width * 1000, "{}: {} nm2 free under {}", pin.port.name, free, METALS[k + 1].1);
    }
}

#[test]
fn written_abstract_reads_back_through_lef21() {
    let (view, path) = written("lef21");
    let text = fs::read_to_string(&path).unwrap();
    assert!(text.contains("\nMACRO tia\n"), "{text}");
    assert!(text.contains("    CLASS BLOCK  ;\n") && text.contains("    FOREIGN tia 0 0 ;\n") && text.contains("    ORIGIN 0 0 ;\n"));

    let library = lef21::LefLibrary::open(&path).unwrap();
    assert_eq!(library.macros.len(), 1);
    let mac = &library.macros[0];
    let um = |nm: i64| lef21::LefDecimal::new(nm, 3);
    assert_eq!(mac.size, Some((um(view.width), um(view.height))));
    let names: Vec<&str> = mac.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, tilesizer::netlist::TIA_PORTS);
    for (pin, port) in mac.pins.iter().zip(&TIA_PORT_TABLE) {
        assert_eq!(pin.direction.as_ref().map(|d| d.to_string()).as_deref(), Some(direction(port.direction)), "{}", port.name);
        assert_eq!(pin.use_.as_ref().map(|u| u.to_string()).as_deref(), Some(role(port.role)), "{}", port.name);
    }
    let layers: Vec<&str> = mac.obs.iter().map(|l| l.layer_name.as_str()).collect();
    assert_eq!(layers, ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]);
    let rects: usize = mac.obs.iter().map(|l| l.geometries.len()).sum();
    assert_eq!(rects, view.obstructions.values().map(Vec::len).sum::<usize>());
}

#[test]
fn openroad_reads_the_abstract_with_its_pins() {
    let (view, path) = written("openroad");
    let dir = path.parent().unwrap();
    let kit = PathBuf::from(std::env::var_os("PDK_ROOT").expect("the tests need PDK_ROOT with ihp-sg13g2"));
    let script = format!(
        "read_lef {}\nread_lef {}\nset m [[ord::get_db] findMaster tia]\nputs \"size [$m getWidth] [$m getHeight] [$m getType]\"\nforeach t [$m getMTerms] {{ set b [$t getBBox]; puts \"pin [$t getName] [$t getIoType] [$t getSigType] [$b xMin] [$b yMin] [$b xMax] [$b yMax]\" }}\nexit\n",
        kit.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").display(),
        path.display()
    );
    fs::write(dir.join("read.tcl"), script).unwrap();
    let output = Command::new("openroad").args(["-no_init", "-no_splash", "-exit", "read.tcl"]).current_dir(dir).output().expect("cannot start openroad");
    let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success() && !log.contains("ERROR") && !log.contains("Error"), "{log}");

    assert!(log.contains(&format!("size {} {} BLOCK\n", view.width, view.height)), "{log}");
    for pin in &view.pins {
        let r = pin.rect;
        let line = format!("pin {} {} {} {} {} {} {}\n", pin.port.name, direction(pin.port.direction), role(pin.port.role), r.x0, r.y0, r.x1, r.y1);
        assert!(log.contains(&line), "'{}' missing from {log}", line.trim());
    }
}

/// A copy of the drawn GDS with the top cell's elements changed by `edit`
fn edited(name: &str, edit: impl Fn(&mut Vec<GdsElement>)) -> PathBuf {
    let mut library = GdsLibrary::load(drawn()).unwrap();
    let top = library.structs.iter_mut().find(|s| s.name == "tia").unwrap();
    edit(&mut top.elems);
    let path = scratch(name).join("tia.gds");
    library.save(&path).unwrap();
    path
}

fn label_of(elems: &mut [GdsElement], port: &str) -> usize {
    elems.iter().position(|e| matches!(e, GdsElement::GdsTextElem(t) if t.string == port)).unwrap()
}

/// A layout that the abstract cannot describe stops the command with one line, and the
/// LEF already at --out is left as it was
fn assert_refused(gds: &Path, says: &str) {
    let dir = gds.parent().unwrap().join("out");
    fs::create_dir_all(&dir).unwrap();
    let out = dir.join("tia.lef");
    fs::write(&out, "the committed LEF\n").unwrap();
    let output = lef_of(gds, &out);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "accepted: {}", String::from_utf8_lossy(&output.stdout));
    assert_eq!(stderr.lines().count(), 1, "not one line: {stderr}");
    assert!(stderr.starts_with("tilesizer: ") && stderr.contains(says), "'{says}' missing from: {stderr}");
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));
    assert_eq!(fs::read_to_string(&out).unwrap(), "the committed LEF\n");
    let files: Vec<_> = fs::read_dir(&dir).unwrap().map(|e| e.unwrap().file_name()).collect();
    assert_eq!(files.len(), 1, "{files:?}");
}

#[test]
fn default_command_writes_the_abstract() {
    let out = scratch("command").join("lef/tia.lef");
    let output = lef_of(drawn(), &out);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.contains("183.39 um x 166.245 um") && stdout.contains("inp on Metal3"), "{stdout}");
    assert_eq!(fs::read_to_string(&out).unwrap(), lef::text(&abstract_of_default()).unwrap());
}

#[test]
fn missing_or_garbled_gds_is_refused() {
    let dir = scratch("missing");
    assert_refused(&dir.join("tia.gds"), "cannot read the file");

    let bytes = fs::read(drawn()).unwrap();
    let dir = scratch("truncated");
    fs::write(dir.join("tia.gds"), &bytes[..bytes.len() / 2]).unwrap();
    assert_refused(&dir.join("tia.gds"), "truncated");

    let dir = scratch("text");
    fs::write(dir.join("tia.gds"), "MACRO tia\n").unwrap();
    assert_refused(&dir.join("tia.gds"), "not a GDS file");

    let dir = scratch("no_top");
    let mut library = GdsLibrary::load(drawn()).unwrap();
    library.structs.retain(|cell| cell.name != "tia");
    library.save(dir.join("tia.gds")).unwrap();
    assert_refused(&dir.join("tia.gds"), "no cell tia");
}

#[test]
fn ports_that_differ_from_the_table_are_refused() {
    // a port of the table with no label
    let gds = edited("unlabelled", |elems| {
        let k = label_of(elems, "trim2");
        elems.remove(k);
    });
    assert_refused(&gds, "tia has no pin trim2, which the port table holds");

    // a label that the table does not hold
    let gds = edited("extra", |elems| {
        let k = label_of(elems, "outp");
        let GdsElement::GdsTextElem(mut t) = elems[k].clone() else { unreachable!() };
        t.string = "fbp".into();
        elems.push(GdsElement::GdsTextElem(t));
    });
    assert_refused(&gds, "tia pins fbp at");

    // a label moved off its pin shape
    let gds = edited("moved", |elems| {
        let k = label_of(elems, "inn");
        if let GdsElement::GdsTextElem(t) = &mut elems[k] {
            t.xy.y += 5000;
        }
    });
    assert_refused(&gds, "the label inn on Metal3 at");

    // a label on a layer that is no metal's
    let gds = edited("off_metal", |elems| {
        let k = label_of(elems, "vdd");
        if let GdsElement::GdsTextElem(t) = &mut elems[k] {
            t.layer = 63;
        }
    });
    assert_refused(&gds, "the label vdd at");

    // a pin shape one grid step wider than the metal under it
    let gds = edited("pin_off_metal", |elems| {
        let k = label_of(elems, "trim0");
        let GdsElement::GdsTextElem(label) = elems[k].clone() else { unreachable!() };
        let pin = elems.iter_mut().find_map(|e| match e {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (label.layer, 2) && b.xy.iter().any(|p| p.x < label.xy.x) && b.xy.iter().any(|p| p.x > label.xy.x) && b.xy.iter().any(|p| p.y < label.xy.y) && b.xy.iter().any(|p| p.y > label.xy.y) => Some(b),
            _ => None,
        });
        let pin = pin.expect("a pin shape under trim0");
        let left = pin.xy.iter().map(|p| p.x).min().unwrap();
        for point in pin.xy.iter_mut().filter(|p| p.x == left) {
            point.x -= 5;
        }
    });
    assert_refused(&gds, "the pin of trim0 at");

    // a shape one grid step left of the origin
    let gds = edited("moved_cell", |elems| {
        elems.push(GdsElement::GdsBoundary(gds21::GdsBoundary {
            layer: 8,
            datatype: 0,
            xy: gds21::GdsPoint::vec(&[(-5, 1000), (0, 1000), (0, 1500), (-5, 1500), (-5, 1000)]),
            ..Default::default()
        }));
    });
    assert_refused(&gds, "the box of tia starts at (-0.005, 0) um");
}
