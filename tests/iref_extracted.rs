//! The drawn iref, as Magic extracts it, against its schematic at tt: the supply current of
//! the reference alone and the voltages of its four bias lines.

mod extract;

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Duration;

use anyhow::{anyhow, bail, Result};

use tilesizer::pdk;
use tilesizer::spice::{self, Ngspice, LOG};

const CONFIG: &str = "signoff/tia.toml";
const CELL: &str = "iref";
const EXTRACT_LIMIT: Duration = Duration::from_secs(300);
/// The extracted wires, in series with R_s and the pair, lower the current: with every wire
/// shorted the extracted cell draws within 0.2% of the schematic
const CURRENT_TOLERANCE: f64 = 0.03;
const LINE_TOLERANCE: f64 = 0.02;
const LINES: [&str; 4] = ["gp", "vcp", "gn3", "vb11"];

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("iref_extracted").join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

/// The subcircuit `name` of a netlist, renamed
fn subcircuit(netlist: &str, name: &str, renamed: &str) -> Result<String> {
    let mut out = String::new();
    let mut inside = false;
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name {
            inside = true;
            writeln!(out, ".subckt {renamed} {}", words[2..].join(" ")).unwrap();
            continue;
        }
        if inside && words.first().is_some_and(|w| w.eq_ignore_ascii_case(".ends")) {
            writeln!(out, ".ends {renamed}").unwrap();
            return Ok(out);
        }
        if inside {
            writeln!(out, "{line}").unwrap();
        }
    }
    bail!("no subcircuit {name} with its .ends")
}

/// Both references side by side at tt, each on its own supply
fn deck(extracted: &Path, schematic: &str) -> Result<String> {
    let extracted = extracted.canonicalize().map_err(|e| anyhow!("cannot find {}: {e}", extracted.display()))?;
    let tt = pdk::CORNERS[0];
    let mut text = String::from("* tilesizer test: iref extracted and schematic at tt\n");
    text.push_str(&tt.deck_lines());
    writeln!(text, ".include {}", extracted.display()).unwrap();
    text.push_str(&subcircuit(schematic, CELL, "iref_schematic")?);
    writeln!(text, "vdde vdde 0 dc {0}\nvdds vdds 0 dc {0}", tt.vdd).unwrap();
    writeln!(text, "xe vdde 0 e_gp e_vcp e_gn3 e_vb11 {CELL}\nxs vdds 0 s_gp s_vcp s_gn3 s_vb11 iref_schematic").unwrap();
    writeln!(text, ".control\nset num_threads=1\noption numdgt=9\nop").unwrap();
    writeln!(text, "let e_idd = -i(vdde)\nlet s_idd = -i(vdds)\nprint e_idd s_idd").unwrap();
    for line in LINES {
        writeln!(text, "let e_{line}_v = v(e_{line})\nlet s_{line}_v = v(s_{line})\nprint e_{line}_v s_{line}_v").unwrap();
    }
    writeln!(text, ".endc\n.end").unwrap();
    Ok(text)
}

fn printed(log: &str, name: &str) -> Result<f64> {
    let value = spice::printed(log, name)?.ok_or_else(|| anyhow!("no line '{name} = ...' in the log"))?;
    if !value.is_finite() || value <= 0.0 {
        bail!("{name} of {value} is not a positive number");
    }
    Ok(value)
}

fn within(extracted: f64, schematic: f64, tolerance: f64) -> bool {
    (extracted - schematic).abs() <= tolerance * schematic
}

#[test]
fn extracted_reference_draws_the_schematic_current() {
    let schematic = fs::read_to_string(root().join("build/tia.spice")).expect("make size writes build/tia.spice");
    let folder = scratch("extract");
    extract::extract("signoff", CONFIG, CELL, &folder, EXTRACT_LIMIT).unwrap();
    let run = scratch("op");
    Ngspice::new().unwrap().run(&run, &deck(&folder.join(format!("{CELL}.spice")), &schematic).unwrap()).unwrap();
    let log = fs::read_to_string(run.join(LOG)).unwrap();

    let mut missed = Vec::new();
    let (e, s) = (printed(&log, "e_idd").unwrap(), printed(&log, "s_idd").unwrap());
    println!("supply current: extracted {:.3} uA, schematic {:.3} uA ({:+.2}%)", e * 1e6, s * 1e6, (e / s - 1.0) * 100.0);
    if !within(e, s, CURRENT_TOLERANCE) {
        missed.push(format!("supply current {:.3} uA extracted, {:.3} uA on the schematic", e * 1e6, s * 1e6));
    }
    for line in LINES {
        let (e, s) = (printed(&log, &format!("e_{line}_v")).unwrap(), printed(&log, &format!("s_{line}_v")).unwrap());
        println!("{line}: extracted {:.4} V, schematic {:.4} V ({:+.1} mV)", e, s, (e - s) * 1e3);
        if !within(e, s, LINE_TOLERANCE) {
            missed.push(format!("{line} at {e:.4} V extracted, {s:.4} V on the schematic"));
        }
    }
    assert!(missed.is_empty(), "{}", missed.join("; "));
}

#[test]
fn tolerances_hold_either_way() {
    assert!(within(1.029, 1.0, CURRENT_TOLERANCE) && within(0.971, 1.0, CURRENT_TOLERANCE));
    assert!(!within(1.031, 1.0, CURRENT_TOLERANCE) && !within(0.969, 1.0, CURRENT_TOLERANCE));
    assert!(within(2.0399, 2.0, LINE_TOLERANCE) && !within(2.0401, 2.0, LINE_TOLERANCE) && !within(1.9599, 2.0, LINE_TOLERANCE));
}

#[test]
fn subcircuit_is_found_whole_or_refused() {
    let text = "* x\n.subckt iref vdd vss gp\nM1 a b c d m\n.ends iref\n.subckt tia a\n.ends\n";
    assert_eq!(subcircuit(text, "iref", "other").unwrap(), ".subckt other vdd vss gp\nM1 a b c d m\n.ends other\n");
    assert!(subcircuit(text, "iref_x", "other").is_err());
    assert!(subcircuit(".subckt iref vdd\nM1 a b c d m\n", "iref", "other").is_err());
}

#[test]
fn printed_values_must_be_positive_numbers() {
    assert_eq!(printed("e_idd = 4.5e-05\n", "e_idd").unwrap(), 4.5e-5);
    assert!(printed("nothing\n", "e_idd").is_err());
    assert!(printed("e_idd = 4.5x-05\n", "e_idd").is_err());
    assert!(printed("e_idd = -4.5e-05\n", "e_idd").is_err());
}
