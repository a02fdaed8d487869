//! Rf and R1 of the drawn tia_fb, as Magic extracts them, against the sizing at tt.

mod extract;

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::{Duration, Instant};

use anyhow::{anyhow, bail, Result};

use tilesizer::netlist::FB_PORTS;
use tilesizer::pdk;
use tilesizer::size::circuit::{Cell, Circuit};
use tilesizer::size::{evaluate, Tables};
use tilesizer::spice::{self, Ngspice, LOG};

/// What the extraction may add to the pieces and switches of the prediction: wires,
/// contacts and the heads' postsim change together
const TOLERANCE: f64 = 0.02;
const PUSH: f64 = 1e-6;
const CONFIG: &str = "signoff/tia.toml";
const CELL: &str = "tia_fb";
/// One cell takes seconds; the limit leaves room for a loaded machine
const EXTRACT_LIMIT: Duration = Duration::from_secs(300);

#[derive(serde::Deserialize)]
struct Design {
    circuit: Circuit,
    corners: Vec<Corner>,
}

#[derive(serde::Deserialize)]
struct Corner {
    corner: String,
    solution: Solution,
}

#[derive(serde::Deserialize)]
struct Solution {
    nodes: std::collections::BTreeMap<String, f64>,
}

/// The chains of half a: the port pushed, the port held, and the vector that the deck prints
const CHAINS: [(&str, &str, &str); 2] = [("fbp", "inn", "rfa"), ("outp", "xa", "r1a")];
const CODES: [u32; 2] = [0, 7];

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("fb_extracted").join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

/// A length or width of a netlist line in nanometres, from `8.2u` or from metres
fn nanometres(value: &str) -> Result<i64> {
    let (number, scale) = match value.strip_suffix('u') {
        Some(number) => (number, 1e3),
        None => (value, 1e9),
    };
    match number.parse::<f64>() {
        Ok(x) if x.is_finite() && x > 0.0 => Ok((x * scale).round() as i64),
        _ => bail!("'{value}' is not a length"),
    }
}

fn parameter<'a>(fields: &[&'a str], key: &str) -> Option<&'a str> {
    fields.iter().find_map(|field| field.strip_prefix(key)?.strip_prefix('='))
}

/// The drawn devices of an extracted `tia_fb`: every rppd piece with a net other than vss
/// as (w, l, bends) and every switch finger as (w, l), in nanometres and sorted
#[derive(Debug, PartialEq)]
struct Drawn {
    pieces: Vec<(i64, i64, u32)>,
    fingers: Vec<(i64, i64)>,
}

/// Magic names the pieces of a wire after the net with a suffix behind `__`
fn net_of(node: &str) -> &str {
    node.split("__").next().unwrap_or(node)
}

fn drawn_devices(text: &str) -> Result<Drawn> {
    // continuation lines join the line above
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some((_, last))) => {
                last.push(' ');
                last.push_str(rest);
            }
            (Some(_), None) => bail!("line {}: a continuation with no line above", index + 1),
            (None, _) => lines.push((index + 1, line.to_string())),
        }
    }

    let header = format!(".subckt {CELL} {}", FB_PORTS.join(" "));
    if !lines.iter().any(|(_, line)| line.split_whitespace().collect::<Vec<_>>().join(" ").eq_ignore_ascii_case(&header)) {
        bail!("no line '{header}', so the ports are not in the schematic's order");
    }

    let mut drawn = Drawn { pieces: Vec::new(), fingers: Vec::new() };
    for (number, line) in &lines {
        let fields: Vec<&str> = line.split_whitespace().collect();
        // wires, their capacitance and the ties of floating nets are not compared
        match fields.first().and_then(|name| name.chars().next()) {
            Some('X' | 'x') => {}
            None | Some('*' | '.' | 'R' | 'r' | 'C' | 'c') => continue,
            Some(_) => bail!("line {number}: '{line}' is no device that tia_fb holds"),
        }
        let Some(model) = fields.iter().rev().find(|field| !field.contains('=')) else { bail!("line {number}: no device") };
        let size = |key: &str| -> Result<i64> {
            let value = parameter(&fields, key).ok_or_else(|| anyhow!("line {number}: no {key}= in '{line}'"))?;
            nanometres(value).map_err(|e| anyhow!("line {number}: {e}"))
        };
        if *model == pdk::RPPD && fields.len() >= 5 {
            let bends = match parameter(&fields, "b") {
                Some(b) => b.parse().map_err(|_| anyhow!("line {number}: '{b}' is no count of bends"))?,
                None => 0,
            };
            if net_of(fields[1]) != "vss" || net_of(fields[2]) != "vss" {
                drawn.pieces.push((size("w")?, size("l")?, bends));
            }
        } else if *model == pdk::HV_NMOS && fields.len() >= 6 {
            drawn.fingers.push((size("w")?, size("l")?));
        } else {
            bail!("line {number}: '{line}' is no rppd or {} that tia_fb holds", pdk::HV_NMOS);
        }
    }
    drawn.pieces.sort();
    drawn.fingers.sort();
    Ok(drawn)
}

/// The pieces and switch fingers that the design file puts in `tia_fb`
fn designed_devices(circuit: &Circuit) -> Drawn {
    let nm = |metres: f64| (metres * 1e9).round() as i64;
    let mut pieces: Vec<_> = circuit.resistors().iter().filter(|r| r.cell == Cell::TiaFb).map(|r| (nm(r.w), nm(r.l), r.bends)).collect();
    let mut fingers: Vec<_> = circuit
        .devices()
        .iter()
        .filter(|device| device.cell == Cell::TiaFb)
        .flat_map(|device| {
            let g = device.geometry;
            std::iter::repeat_n((nm(g.finger_width), nm(g.l)), g.fingers as usize)
        })
        .collect();
    pieces.sort();
    fingers.sort();
    Drawn { pieces, fingers }
}

/// The extracted cell must hold exactly the design's pieces and switches, so that a design
/// file sized after the layout was drawn is not compared with it
fn same_design(circuit: &Circuit, extracted: &str) -> Result<()> {
    let drawn = drawn_devices(extracted)?;
    let designed = designed_devices(circuit);
    if drawn.pieces != designed.pieces {
        bail!("the extracted rppd pieces (w, l, bends in nm) {:?} are not the design's {:?}", drawn.pieces, designed.pieces);
    }
    if drawn.fingers != designed.fingers {
        bail!("the extracted switch fingers (w, l in nm) {:?} are not the design's {:?}", drawn.fingers, designed.fingers);
    }
    Ok(())
}

/// Four copies of the extracted cell at tt, Rf and R1 of half a at codes 0 and 7, each with
/// 1 uA pushed into the chain's top and every other port at the output's voltage
fn resistance_deck(fb: &Path, out: f64) -> Result<String> {
    let tt = pdk::CORNERS[0];
    let fb = fb.canonicalize().map_err(|e| anyhow!("cannot find {}: {e}", fb.display()))?;
    let mut text = String::from("* tilesizer test: Rf and R1 of the extracted tia_fb at tt, codes 0 and 7\n");
    text.push_str(&tt.deck_lines());
    writeln!(text, ".include {}", fb.display()).unwrap();
    writeln!(text, "vcm cm 0 dc {out}\nvon on 0 dc {}\nvoff off 0 dc 0", tt.vdd).unwrap();
    for (top, _, name) in CHAINS {
        for code in CODES {
            let node = format!("{name}{code}");
            let pins: Vec<&str> = FB_PORTS
                .iter()
                .map(|&port| match port {
                    "vss" => "0",
                    "trim0" | "trim1" | "trim2" => {
                        let bit = port[4..].parse::<u32>().unwrap();
                        if code >> bit & 1 == 1 {
                            "on"
                        } else {
                            "off"
                        }
                    }
                    _ if port == top => node.as_str(),
                    _ => "cm",
                })
                .collect();
            writeln!(text, "ipush_{node} 0 {node} dc {PUSH}").unwrap();
            writeln!(text, "x{node} {} {CELL}", pins.join(" ")).unwrap();
        }
    }
    writeln!(text, ".control\nset num_threads=1\noption numdgt=9\nop").unwrap();
    for (_, _, name) in CHAINS {
        for code in CODES {
            writeln!(text, "let {name}{code}_ohm = (v({name}{code}) - v(cm))/{PUSH}\nprint {name}{code}_ohm").unwrap();
        }
    }
    writeln!(text, ".endc\n.end").unwrap();
    Ok(text)
}

/// One chain's resistance as the deck printed it
fn resistance(log: &str, name: &str) -> Result<f64> {
    let r = spice::printed(log, name)?.ok_or_else(|| anyhow!("no line '{name} = ...' in the log"))?;
    if r <= 0.0 {
        bail!("{name} of {r} ohm is not a resistance");
    }
    Ok(r)
}

fn within(extracted: f64, predicted: f64) -> bool {
    (extracted - predicted).abs() <= TOLERANCE * predicted
}

#[test]
fn extracted_chains_match_the_sizing_at_codes_0_and_7() {
    let design_path = root().join("build/tia/design.json");
    let text = fs::read_to_string(&design_path).unwrap_or_else(|e| panic!("cannot read {}: {e}; run make size", design_path.display()));
    let design: Design = serde_json::from_str(&text).unwrap_or_else(|e| panic!("{} is not a design file: {e}", design_path.display()));
    let tt = design.corners.iter().find(|c| c.corner == "tt").expect("a tt corner");
    let node = *tt.solution.nodes.get("out").expect("the output's voltage at tt");
    let tables = Tables::load(&root().join("build/lut")).unwrap();
    let kit = tables.corner(0);
    let circuit = &design.circuit;

    let folder = scratch("extract");
    let extracted = extract::extract("signoff", CONFIG, CELL, &folder, EXTRACT_LIMIT).unwrap();
    same_design(circuit, &extracted).unwrap();

    let run = scratch("op");
    Ngspice::new().unwrap().run(&run, &resistance_deck(&folder.join(format!("{CELL}.spice")), node).unwrap()).unwrap();
    let log = fs::read_to_string(run.join(LOG)).unwrap();
    let mut missed = Vec::new();
    for (top, end, name) in CHAINS {
        for code in CODES {
            let r = resistance(&log, &format!("{name}{code}_ohm")).unwrap();
            let predicted = evaluate::chain_resistance(circuit, &kit, code, node).unwrap();
            let difference = (r / predicted - 1.0) * 100.0;
            println!("{top} to {end}, code {code}: extracted {r:.1} ohm, predicted {predicted:.1} ohm ({difference:+.2}%)");
            if !within(r, predicted) {
                missed.push(format!("{top} to {end} at code {code}: {r:.1} ohm extracted, {predicted:.1} predicted"));
            }
        }
    }
    assert!(missed.is_empty(), "outside {}% of the sizing: {}", TOLERANCE * 100.0, missed.join("; "));
}

#[test]
fn resistance_needs_one_positive_number() {
    assert_eq!(resistance("rfa0_ohm = 5.512e+03\n", "rfa0_ohm").unwrap(), 5512.0);
    assert!(resistance("Note: no line\n", "rfa0_ohm").unwrap_err().to_string().contains("no line 'rfa0_ohm"));
    assert!(resistance("rfa0_ohm = 5.5x+03\n", "rfa0_ohm").is_err());
    assert!(resistance("rfa0_ohm = 0\n", "rfa0_ohm").unwrap_err().to_string().contains("not a resistance"));
    assert!(resistance("rfa0_ohm = -5512\n", "rfa0_ohm").unwrap_err().to_string().contains("not a resistance"));
}

#[test]
fn tolerance_is_two_percent_either_way() {
    assert!(within(5099.0, 5000.0) && within(4901.0, 5000.0));
    assert!(!within(5101.0, 5000.0) && !within(4899.0, 5000.0));
}

#[test]
fn failing_extraction_is_an_error() {
    let err = extract::extract("signoff", CONFIG, "no_such_cell", &scratch("no_cell"), EXTRACT_LIMIT).unwrap_err().to_string();
    assert!(err.contains("no_such_cell") && err.contains("failed"), "{err}");
    let err = extract::extract("no-such-signoff", CONFIG, CELL, &scratch("no_tool"), EXTRACT_LIMIT).unwrap_err().to_string();
    assert!(err.contains("cannot start no-such-signoff"), "{err}");

    // a stand-in that never finishes
    let folder = scratch("slow");
    fs::create_dir_all(&folder).unwrap();
    let slow = folder.join("slow.sh");
    fs::write(&slow, "#!/bin/sh\nsleep 60\n").unwrap();
    fs::set_permissions(&slow, std::os::unix::fs::PermissionsExt::from_mode(0o755)).unwrap();
    let start = Instant::now();
    // A script just written is busy while another test thread forks, so it is tried again
    let err = (0..3)
        .map(|_| extract::extract(slow.to_str().unwrap(), CONFIG, CELL, &folder.join("run"), Duration::from_millis(500)).unwrap_err().to_string())
        .find(|err| !err.contains("Text file busy"))
        .expect("the stand-in starts");
    assert!(err.contains("took more than 0.5 s") && start.elapsed() < Duration::from_secs(10), "{err}");
}

const PORTS: &str = ".subckt tia_fb outp outn fbp fbn xa xb inp inn trim0 trim1 trim2 vss\n";

#[test]
fn drawn_devices_read_pieces_and_fingers() {
    let text = format!(
        "* tia_fb\n{PORTS}X0 vss__t2 vss__t3 vss__t1 rppd l=8.2u w=1u postsim=1\nX1 r1a_1__t0 outp__t3 vss__t9 rppd l=0.75u w=1u postsim=1\n\
         X2 outp__t2 trim0 r1a_1 vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u\n+ w=9.99u l=0.45u\nRw0 outp outp__t3 26.2\nCw0 outp 0 1f\n.ends\n"
    );
    assert_eq!(drawn_devices(&text).unwrap(), Drawn { pieces: vec![(1000, 750, 0)], fingers: vec![(9990, 450)] });
    assert!(drawn_devices(&text.replace(PORTS, ".subckt tia_fb outn outp fbp fbn xa xb inp inn trim0 trim1 trim2 vss\n")).unwrap_err().to_string().contains("ports"));
    assert!(drawn_devices(&text.replace("l=0.75u", "l=0.7x5u")).unwrap_err().to_string().contains("line 4"));
    assert!(drawn_devices(&text.replace(" l=0.75u", "")).unwrap_err().to_string().contains("no l="));
    assert!(drawn_devices(&text.replace("l=0.75u", "l=-0.75u")).is_err());
    assert!(drawn_devices(&text.replace("sg13_hv_nmos", "sg13_lv_nmos")).unwrap_err().to_string().contains("line 5"));
    assert!(drawn_devices(&text.replace("Rw0 outp", "D0 outp")).unwrap_err().to_string().contains("line 7"));
}

#[test]
fn a_design_other_than_the_drawn_one_is_refused() {
    let design_path = root().join("build/tia/design.json");
    let text = fs::read_to_string(&design_path).unwrap_or_else(|e| panic!("cannot read {}: {e}; run make size", design_path.display()));
    let design: Design = serde_json::from_str(&text).unwrap();
    let circuit = design.circuit;

    // the design's own devices as Magic writes them
    let mut netlist = String::from(PORTS);
    for (i, r) in circuit.resistors().iter().filter(|r| r.cell == Cell::TiaFb).enumerate() {
        writeln!(netlist, "X{i}r {}__t0 {}__t1 vss__t{i} rppd l={}u w={}u postsim=1", r.plus, r.minus, r.l * 1e6, r.w * 1e6).unwrap();
    }
    for (i, device) in circuit.devices().iter().filter(|d| d.cell == Cell::TiaFb).enumerate() {
        for finger in 0..device.geometry.fingers {
            let g = device.geometry;
            writeln!(netlist, "X{i}m{finger} {} {} {} vss sg13_hv_nmos w={}u l={}u", device.drain, device.gate, device.source, g.finger_width * 1e6, g.l * 1e6).unwrap();
        }
    }
    same_design(&circuit, &netlist).unwrap();

    // one grid step longer in the last piece, one switch finger fewer
    let mut longer = circuit.clone();
    longer.segments.last_mut().unwrap().l += pdk::GRID as f64 * 1e-9;
    assert!(same_design(&longer, &netlist).unwrap_err().to_string().contains("rppd pieces"));
    let mut narrower = circuit.clone();
    let switch = narrower.segments[0].switch.as_mut().unwrap();
    switch.fingers -= 1;
    assert!(same_design(&narrower, &netlist).unwrap_err().to_string().contains("switch fingers"));
    assert!(same_design(&circuit, "").unwrap_err().to_string().contains("ports"));
}
