//! The feedback network of the default design (design review F1, F2 and F4): every piece
//! of rppd with its own heads in the prediction and in the netlist, the capacitance that
//! R1's chain with its trim switches puts on an output against ngspice at codes 0 and 7,
//! and the trim code at ss_hot inside the range.

mod common;

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Result};

use tilesizer::netlist;
use tilesizer::pdk;
use tilesizer::size::circuit::{Circuit, Segment};
use tilesizer::size::{evaluate, Tables};
use tilesizer::spice::{self, Ngspice, LOG};

/// The capacitances are estimates from the tables and the junction model; a switch
/// counted off where it is on, or a factor of 2, is far outside
const TOLERANCE: f64 = 0.20;
/// Codes of the capacitance comparison that miss the tolerance on the default design, each
/// with its row in signoff/pending. The off switches of several fingers carry less gate
/// capacitance in ngspice than the single-finger tables give the sizing.
const LISTED_MISSES: [(u32, &str); 1] = [(0, "tilesizer:miss:switch_capacitance")];
const FREQUENCY: f64 = 10e6;

#[derive(serde::Deserialize)]
struct Design {
    circuit: Circuit,
    corners: Vec<Corner>,
}

#[derive(serde::Deserialize)]
struct Corner {
    corner: String,
    trim_code: u32,
    transimpedance: f64,
    solution: Solution,
}

#[derive(serde::Deserialize)]
struct Solution {
    nodes: std::collections::BTreeMap<String, f64>,
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("fb_network").join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

fn sized(name: &str) -> (PathBuf, Design) {
    let out = scratch(name).join("size");
    let text = common::size_default(&out).unwrap_or_else(|e| panic!("{e}"));
    (out, serde_json::from_str(&text).expect("design.json reads back"))
}

/// The default design with the output's voltage at tt and the tables of build/lut
fn sized_at_tt(name: &str) -> (PathBuf, Design, f64, Tables) {
    let (out, design) = sized(name);
    let tt = design.corners.iter().find(|c| c.corner == "tt").expect("a tt corner");
    let node = *tt.solution.nodes.get("out").expect("the output's voltage at tt");
    let tables = Tables::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("build/lut")).unwrap();
    (out, design, node, tables)
}

/// The first lines of a deck at tt that holds `tia_fb` from `fb`
fn deck_head(fb: &Path, title: &str) -> Result<String> {
    let fb = fb.canonicalize().map_err(|e| anyhow!("cannot find {}: {e}", fb.display()))?;
    let mut text = format!("* tilesizer test: {title}\n");
    text.push_str(&pdk::CORNERS[0].deck_lines());
    writeln!(text, ".include {}", fb.display()).unwrap();
    Ok(text)
}

/// One piece by hand at tt: 260 ohm per square over the body width w + 0.012 um, for the
/// effective length of its legs and bends, and two heads of 35 ohm um over w
fn piece_by_hand(w: f64, l: f64, bends: u32) -> f64 {
    let b = bends as f64;
    let leff = (b + 1.0) * l + (2.0 / 1.85 * (w + 0.006e-6) + 0.18e-6) * b;
    260.0 * leff / (w + 0.012e-6) + 2.0 * 35e-6 / w
}

/// The lines of `tia_fb` that write the pieces of one segment of one chain, and the joint
/// nets that only they share
fn pieces_in(text: &str, stem: &str) -> (usize, usize) {
    let lines: Vec<Vec<&str>> = text
        .lines()
        .filter(|line| line.starts_with(&format!("X{stem} ")) || line.starts_with(&format!("X{stem}_")))
        .map(|line| line.split_whitespace().collect())
        .collect();
    let mut nets: Vec<&str> = lines.iter().flat_map(|fields| [fields[1], fields[2]]).collect();
    nets.sort();
    let joints = nets.windows(2).filter(|pair| pair[0] == pair[1]).count();
    (lines.len(), joints)
}

// F1: n pieces carry 2n heads, and the netlist holds n devices with n - 1 joint nets
#[test]
fn every_piece_has_its_own_heads_and_its_own_device() {
    let (_, design) = sized("pieces");
    let mut circuit = design.circuit;
    let w = circuit.resistor_width;
    let tt = pdk::CORNERS[0];
    for cut in [None, Some(3), Some(1)] {
        if let Some(pieces) = cut {
            let base = circuit.segments.len() - 1;
            circuit.segments[base].pieces = pieces;
        }
        let text = netlist::tia_fb(&circuit, "the test");
        for (index, segment) in circuit.segments.iter().enumerate() {
            let predicted = segment.resistance(w, tt.res, tt.temp).unwrap();
            let by_hand = segment.pieces as f64 * piece_by_hand(w, segment.l, segment.bends);
            assert!((predicted / by_hand - 1.0).abs() < 1e-9, "segment {index}: {predicted} ohm against {by_hand} by hand");
            for stem in [format!("R1{index}a"), format!("Rf{index}b")] {
                let (devices, joints) = pieces_in(&text, &stem);
                assert_eq!(devices, segment.pieces as usize, "{stem} in:\n{text}");
                assert_eq!(joints, segment.pieces as usize - 1, "{stem} in:\n{text}");
            }
        }
    }
    // one more cut in a straight piece adds two heads, 70 ohm um over w, and nothing else
    let base = *circuit.segments.last().unwrap();
    let whole = Segment { pieces: 1, l: 2.0 * base.l, bends: 0, ..base };
    let halves = Segment { pieces: 2, l: base.l, bends: 0, ..base };
    let added = halves.resistance(w, tt.res, tt.temp).unwrap() - whole.resistance(w, tt.res, tt.temp).unwrap();
    assert!((added - 70e-6 / w).abs() < 1e-6, "{added}");
}

#[test]
fn pieces_in_counts_devices_and_joints() {
    let text = "XR13a_1 r1a_3 r1a_4 vss rppd w=1u l=8.2u\nXR13a_2 r1a_4 xa vss rppd w=1u l=8.2u\nXR130a x y vss rppd w=1u l=1u\nXR12a r1a_2 r1a_3 vss rppd w=1u l=3.84u\n";
    assert_eq!(pieces_in(text, "R13a"), (2, 1));
    assert_eq!(pieces_in(text, "R12a"), (1, 0));
    assert_eq!(pieces_in(text, "R11a"), (0, 0));
}

// F2: the trim at ss_hot has a code left on either side
#[test]
fn trim_codes_stay_inside_the_range() {
    let (_, design) = sized("codes");
    for corner in &design.corners {
        println!("{}: code {}, Z_T {:.0} ohm", corner.corner, corner.trim_code, corner.transimpedance);
    }
    let ss_hot = design.corners.iter().find(|c| c.corner == "ss_hot").expect("an ss_hot corner");
    assert!(ss_hot.trim_code > 0 && ss_hot.trim_code < 7, "ss_hot ends on code {} at {:.0} ohm", ss_hot.trim_code, ss_hot.transimpedance);
}

/// `tia_fb` at tt with outp and xa driven together, so that R1a and its switches carry no
/// current along the chain and the source sees only what the chain puts on ground. Every
/// other port sits at the same DC voltage with no AC.
fn capacitance_deck(fb: &Path, out: f64, code: u32) -> Result<String> {
    let tt = pdk::CORNERS[0];
    let mut text = deck_head(fb, &format!("capacitance of R1a and its trim switches at tt, code {code}"))?;
    writeln!(text, "vdrv a 0 dc {out} ac 1").unwrap();
    writeln!(text, "vcm cm 0 dc {out}").unwrap();
    for bit in 0..3 {
        writeln!(text, "vtrim{bit} trim{bit} 0 {}", if code >> bit & 1 == 1 { tt.vdd } else { 0.0 }).unwrap();
    }
    writeln!(text, "xfb a cm cm cm a cm cm cm trim0 trim1 trim2 0 tia_fb").unwrap();
    writeln!(text, ".control\nset num_threads=1\noption numdgt=7").unwrap();
    writeln!(text, "ac lin 1 {FREQUENCY} {FREQUENCY}").unwrap();
    writeln!(text, "let cchain = -imag(i(vdrv))/(2*pi*{FREQUENCY})\nprint cchain").unwrap();
    writeln!(text, ".endc\n.end").unwrap();
    Ok(text)
}

/// The capacitance printed by the deck; a chain that draws current the wrong way round
/// reads negative and is refused
fn measured(log: &str) -> Result<f64> {
    let c = spice::printed(log, "cchain")?.ok_or_else(|| anyhow!("no line 'cchain = ...' in the log"))?;
    if !(c > 0.0) {
        bail!("a capacitance of {c:e} F is not positive");
    }
    Ok(c)
}

// F4: the sizing's capacitance of R1's chain at the output against ngspice
#[test]
fn chain_capacitance_matches_ngspice_at_codes_0_and_7() {
    let (out, design, node, tables) = sized_at_tt("capacitance");
    let kit = tables.corner(0);
    let circuit = &design.circuit;
    let rppd: f64 = circuit.segments.iter().map(|segment| segment.capacitance(circuit.resistor_width)).sum();
    let ngspice = Ngspice::new().unwrap();
    for code in [0, 7] {
        let predicted = evaluate::chain_switch_capacitance(circuit, &kit, code, node).unwrap() + rppd;
        let folder = scratch(&format!("code{code}"));
        ngspice.run(&folder, &capacitance_deck(&out.join("netlist/tia_fb.spice"), node, code).unwrap()).unwrap();
        let simulated = measured(&fs::read_to_string(folder.join(LOG)).unwrap()).unwrap();
        println!("code {code}: predicted {:.1} fF (rppd {:.1} fF), ngspice {:.1} fF", predicted * 1e15, rppd * 1e15, simulated * 1e15);
        let within = (predicted / simulated - 1.0).abs() <= TOLERANCE;
        judge_listed(code, within, &pending()).unwrap_or_else(|e| panic!("code {code}: {predicted:e} F predicted, {simulated:e} F simulated: {e}"));
    }
}

fn pending() -> String {
    fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).expect("signoff/pending is there")
}

/// A code within the tolerance passes unless it is listed as a miss, and one outside it
/// passes only while its miss stands in the pending list
fn judge_listed(code: u32, within: bool, pending: &str) -> Result<()> {
    let listed = LISTED_MISSES.iter().find(|(c, _)| *c == code).map(|(_, key)| *key);
    let open = |key: &str| pending.lines().any(|line| line.split_whitespace().next() == Some(key));
    match (within, listed) {
        (true, None) => Ok(()),
        (true, Some(key)) => bail!("within the tolerance, so its listed miss {key} must leave LISTED_MISSES and signoff/pending"),
        (false, Some(key)) if open(key) => {
            println!("code {code}: outside the tolerance, the listed miss {key}");
            Ok(())
        }
        (false, Some(key)) => bail!("outside the tolerance and {key} is not in signoff/pending"),
        (false, None) => bail!("outside the tolerance of {:.0}%", TOLERANCE * 100.0),
    }
}

#[test]
fn a_listed_miss_passes_only_while_it_is_pending() {
    let listed = "tilesizer:miss:switch_capacitance  the reason\n";
    assert!(judge_listed(7, true, listed).is_ok());
    assert!(judge_listed(7, false, listed).is_err());
    assert!(judge_listed(0, false, listed).is_ok());
    assert!(judge_listed(0, false, "tilesizer:miss:other  a reason\n").is_err());
    assert!(judge_listed(0, false, "# tilesizer:miss:switch_capacitance in a comment\n").is_err());
    assert!(judge_listed(0, true, listed).is_err());
}

#[test]
fn measured_capacitance_needs_one_positive_number() {
    assert_eq!(measured("cchain = 1.234000e-13\n").unwrap(), 1.234e-13);
    assert!(measured("Note: no line\n").unwrap_err().to_string().contains("no line"));
    assert!(measured("cchain = -1.2e-13\n").unwrap_err().to_string().contains("not positive"));
    assert!(measured("cchain = 1.2x-13\n").is_err());
    assert!(measured("cchain = 0\n").is_err());
}

/// Eight copies of `tia_fb` at tt, one for each code, each with 1 uA pushed into outp
/// and xa held at the output's voltage, so that v(aN) - out is R1a at code N
fn resistance_deck(fb: &Path, out: f64) -> Result<String> {
    let tt = pdk::CORNERS[0];
    let mut text = deck_head(fb, "R1a of tia_fb at tt at every trim code")?;
    writeln!(text, "vcm cm 0 dc {out}\nvon on 0 dc {}\nvoff off 0 dc 0", tt.vdd).unwrap();
    for code in 0..8u32 {
        let bit = |b: u32| if code >> b & 1 == 1 { "on" } else { "off" };
        writeln!(text, "ipush{code} 0 a{code} dc 1u").unwrap();
        writeln!(text, "xfb{code} a{code} cm cm cm cm cm cm cm {} {} {} 0 tia_fb", bit(0), bit(1), bit(2)).unwrap();
    }
    writeln!(text, ".control\nset num_threads=1\noption numdgt=9\nop").unwrap();
    for code in 0..8 {
        writeln!(text, "let r{code} = (v(a{code}) - v(cm))/1u\nprint r{code}").unwrap();
    }
    writeln!(text, ".endc\n.end").unwrap();
    Ok(text)
}

/// R1a at each code, as the deck printed it
fn resistances(log: &str) -> Result<Vec<f64>> {
    (0..8)
        .map(|code| {
            let r = spice::printed(log, &format!("r{code}"))?.ok_or_else(|| anyhow!("no line 'r{code} = ...' in the log"))?;
            if !(r > 0.0) {
                bail!("R1a of {r} ohm at code {code} is not a resistance");
            }
            Ok(r)
        })
        .collect()
}

// F1 and F2: R1a at every code, every piece with its heads and every switch as the tables
// give it, against ngspice, and the share of the bit-0 switch from codes 0 and 1
#[test]
fn chain_resistance_and_switch_share_match_ngspice_at_tt() {
    let (out, design, node, tables) = sized_at_tt("resistance");
    let kit = tables.corner(0);
    let circuit = &design.circuit;
    let folder = scratch("r1a");
    Ngspice::new().unwrap().run(&folder, &resistance_deck(&out.join("netlist/tia_fb.spice"), node).unwrap()).unwrap();
    let simulated = resistances(&fs::read_to_string(folder.join(LOG)).unwrap()).unwrap();
    for (code, r) in simulated.iter().enumerate() {
        let predicted = evaluate::chain_resistance(circuit, &kit, code as u32, node).unwrap();
        println!("code {code}: R1a {r:.1} ohm, predicted {predicted:.1} ohm ({:+.2}%)", (predicted / r - 1.0) * 100.0);
        // one head more or less is 70 ohm of about 5.5 kohm
        assert!((predicted / r - 1.0).abs() < 0.005, "code {code}: {predicted} ohm predicted, {r} simulated");
    }
    // bit 0 on: the segment falls to r0 R_on/(r0 + R_on)
    let tt_corner = pdk::CORNERS[0];
    let r0 = circuit.segments[0].resistance(circuit.resistor_width, tt_corner.res, tt_corner.temp).unwrap();
    let shorted = r0 - (simulated[0] - simulated[1]);
    let share = 1.0 / (1.0 / shorted - 1.0 / r0) / r0;
    let predicted = evaluate::switch_shares(circuit, &kit, node).unwrap()[0];
    println!("bit 0: switch share {:.1}% from ngspice, {:.1}% predicted", share * 100.0, predicted * 100.0);
    assert!((predicted / share - 1.0).abs() < 0.15, "share {predicted} predicted, {share} simulated");
}

#[test]
fn resistances_need_all_eight_codes() {
    let whole: String = (0..8).map(|c| format!("r{c} = {}\n", 5000 + c)).collect();
    assert_eq!(resistances(&whole).unwrap()[7], 5007.0);
    let missing: String = (0..7).map(|c| format!("r{c} = 5000\n")).collect();
    assert!(resistances(&missing).unwrap_err().to_string().contains("no line 'r7"));
    assert!(resistances(&whole.replace("r3 = 5003", "r3 = -5003")).unwrap_err().to_string().contains("not a resistance"));
    assert!(resistances(&whole.replace("r3 = 5003", "r3 = 50x3")).is_err());
}
