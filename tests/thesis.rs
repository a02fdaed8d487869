//! The thesis equations of the dynamic-biasing stage against ngspice, on a fixture built from the sized design.

mod common;

use std::fmt::Write as _;
use std::fs;
use std::path::PathBuf;
use std::sync::OnceLock;

use anyhow::{anyhow, bail, Result};

use tilesizer::model;
use tilesizer::pdk;
use tilesizer::spice::{self, Ngspice, LOG};
use tilesizer::units::{Conductance, Current};

const KCL_TOLERANCE: f64 = 0.01;
const GM_TOLERANCE: f64 = 0.10;
const LIMIT_TOLERANCE: f64 = 0.10;
/// Share of I_B below which the starved M7 counts as cut off
const CUTOFF: f64 = 0.01;
const XK_GUARD: f64 = 0.8;
const PLANTED_WIDENING: f64 = 1.02;
const HALVES: [&str; 2] = ["a", "b"];
const STAGE: [&str; 6] = ["M7", "M9", "M11", "M8", "M10", "M12"];

#[derive(Clone, serde::Deserialize)]
struct Design {
    request: Request,
    devices: Vec<Device>,
    corners: Vec<Corner>,
}

#[derive(Clone, serde::Deserialize)]
struct Request {
    ib: f64,
}

#[derive(Clone, Debug, serde::Deserialize)]
struct Device {
    name: String,
    model: String,
    drain: String,
    gate: String,
    source: String,
    bulk: String,
    fingers: u32,
    w: f64,
    l: f64,
}

#[derive(Clone, serde::Deserialize)]
struct Corner {
    corner: String,
    r1: f64,
    solution: Solution,
}

#[derive(Clone, serde::Deserialize)]
struct Solution {
    nodes: Nodes,
    x_eff: f64,
    k_eff: f64,
}

#[derive(Clone, serde::Deserialize)]
struct Nodes {
    vb11: f64,
    vcp: f64,
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("thesis").join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

/// The default request sized once for every test, or why it could not be
fn design() -> &'static Design {
    static DESIGN: OnceLock<Result<Design, String>> = OnceLock::new();
    let sized = DESIGN.get_or_init(|| {
        let text = common::size_default(&scratch("size"))?;
        let design: Design = serde_json::from_str(&text).map_err(|e| format!("design.json: {e}"))?;
        match design.corners.first() {
            Some(tt) if tt.corner == "tt" => Ok(design),
            _ => Err("design.json does not begin with the tt corner".to_string()),
        }
    });
    sized.as_ref().unwrap_or_else(|e| panic!("{e}"))
}

/// ngspice and the kit, or a panic that says which is missing
fn simulator() -> Ngspice {
    spice::version().unwrap_or_else(|e| panic!("{e:#}"));
    Ngspice::new().unwrap_or_else(|e| panic!("{e:#}"))
}

/// Runs a deck in its own folder and returns the log
fn run(ngspice: &Ngspice, name: &str, deck: &str) -> (PathBuf, String) {
    let folder = scratch(name);
    ngspice.run(&folder, deck).unwrap_or_else(|e| panic!("{name}: {e:#}"));
    let log = fs::read_to_string(folder.join(LOG)).unwrap();
    (folder, log)
}

/// The value of the one `print` line of `name` in an ngspice log, such as `m7a_ids = 1.36e-04`
fn value(log: &str, name: &str) -> Result<f64> {
    spice::printed(log, name)?.ok_or_else(|| anyhow!("ngspice log has no line '{name} = ...'"))
}

/// The first sweep value at which the current falls below `level`, interpolated between the two rows around it
fn crossing(rows: &[(f64, f64)], level: f64) -> Result<f64> {
    let Some(index) = rows.iter().position(|&(_, current)| current < level) else { bail!("the current never falls below {level:e}") };
    if index == 0 {
        bail!("the current is below {level:e} already at the first point");
    }
    let ((x0, y0), (x1, y1)) = (rows[index - 1], rows[index]);
    Ok(x0 + (y0 - level) * (x1 - x0) / (y0 - y1))
}

fn vector(device: &str, quantity: &str) -> String {
    format!("{}_{quantity}", device.to_ascii_lowercase())
}

/// The dynamic-biasing stage of both halves with an ideal I_B into each output, R1 as one ideal resistor and ideal
/// gate lines. There is no M1, M3 or tail, so node x carries no DC current and δ is zero.
#[derive(Clone)]
struct Fixture {
    devices: Vec<Device>,
    ib: f64,
    r1: f64,
    vb11: f64,
    vcp: f64,
}

impl Fixture {
    fn new(design: &Design, kinds: &[&str]) -> Fixture {
        let tt = &design.corners[0];
        let mut devices = Vec::new();
        for kind in kinds {
            for half in HALVES {
                let name = format!("{kind}{half}");
                let device = design.devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("design.json has no {name}"));
                devices.push(device.clone());
            }
        }
        Fixture { devices, ib: design.request.ib, r1: tt.r1, vb11: tt.solution.nodes.vb11, vcp: tt.solution.nodes.vcp }
    }

    fn device(&self, name: &str) -> &Device {
        self.devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("the fixture has no {name}"))
    }

    fn device_mut(&mut self, name: &str) -> &mut Device {
        self.devices.iter_mut().find(|d| d.name == name).unwrap_or_else(|| panic!("the fixture has no {name}"))
    }

    fn finger_width(&self, name: &str) -> f64 {
        let device = self.device(name);
        device.w / device.fingers as f64
    }

    /// Changes the finger count of a device in both halves and keeps its finger width
    fn set_fingers(&mut self, kind: &str, fingers: u32) {
        for half in HALVES {
            let device = self.device_mut(&format!("{kind}{half}"));
            device.w = device.w / device.fingers as f64 * fingers as f64;
            device.fingers = fingers;
        }
    }

    /// The same fixture redrawn to X and K by finger counts. M9 takes X times the fingers of M7, and M10 takes K times
    /// those of M8, all at the finger width that the sizing drew. A K such as 3.5 needs M8 doubled, and an X such as
    /// 0.05 of a drive device of 10 fingers needs M7 doubled. The cascodes M11
    /// and M12 follow their mirror devices as closely as whole fingers allow.
    fn drawn_at(&self, x: f64, k: f64) -> Fixture {
        for (copy, master) in [("M9a", "M7a"), ("M10a", "M8a")] {
            let same_length = self.device(copy).l == self.device(master).l;
            assert!((self.finger_width(copy) / self.finger_width(master) - 1.0).abs() < 1e-6 && same_length, "{copy} is not drawn with the fingers of {master}");
        }
        let whole = |value: f64, what: &str| -> u32 {
            assert!((value - value.round()).abs() < 1e-6 && value >= 1.0, "{what} needs {value} fingers");
            value.round() as u32
        };
        let follow = |cascode: &str, mirror: &str, fingers: u32| ((self.device(cascode).fingers * fingers) as f64 / self.device(mirror).fingers as f64).round().max(1.0) as u32;

        let mut drive = self.device("M7a").fingers;
        while (drive as f64 * x - (drive as f64 * x).round()).abs() > 1e-6 {
            drive += self.device("M7a").fingers;
            assert!(drive <= 8 * self.device("M7a").fingers, "X {x} cannot be drawn in whole fingers");
        }
        let copy = whole(x * drive as f64, &format!("M9 at X {x}"));
        let mut sense = self.device("M8a").fingers;
        while (sense as f64 * k - (sense as f64 * k).round()).abs() > 1e-6 {
            sense += self.device("M8a").fingers;
            assert!(sense <= 8 * self.device("M8a").fingers, "K {k} cannot be drawn in whole fingers");
        }
        let source = whole(sense as f64 * k, &format!("M10 at K {k}"));

        let mut fixture = self.clone();
        fixture.set_fingers("M7", drive);
        fixture.set_fingers("M11", follow("M11a", "M9a", copy));
        fixture.set_fingers("M12", follow("M12a", "M10a", source));
        fixture.set_fingers("M9", copy);
        fixture.set_fingers("M8", sense);
        fixture.set_fingers("M10", source);
        fixture
    }

    fn fingers(&self, kind: &str) -> u32 {
        self.device(&format!("{kind}a")).fingers
    }

    /// Output and x node of a half, from the drain and gate of its M7
    fn nodes(&self, half: &str) -> (String, String) {
        let m7 = self.device(&format!("M7{half}"));
        (m7.drain.clone(), m7.gate.clone())
    }

    /// Supply, gate lines, I_B, R1 and the devices. With `choke` R1 reaches the output through a large inductor,
    /// so that it carries DC only.
    fn netlist(&self, choke: bool) -> String {
        let corner = pdk::CORNERS[0];
        let net = |name: &str| if name == "vss" { "0".to_string() } else { name.to_string() };
        let mut text = String::new();
        writeln!(text, "vdd vdd 0 {}", corner.vdd).unwrap();
        writeln!(text, "vvb11 vb11 0 {}", self.vb11).unwrap();
        writeln!(text, "vvcp vcp 0 {}", self.vcp).unwrap();
        for half in HALVES {
            let (out, x) = self.nodes(half);
            writeln!(text, "ib{half} vdd {out} {:e}", self.ib).unwrap();
            if choke {
                writeln!(text, "r1{half} {x} r1{half}_dc {}", self.r1).unwrap();
                writeln!(text, "l1{half} r1{half}_dc {out} 1e6").unwrap();
            } else {
                writeln!(text, "r1{half} {x} {out} {}", self.r1).unwrap();
            }
        }
        for device in &self.devices {
            let Device { name, model, drain, gate, source, bulk, fingers, w, l } = device;
            writeln!(text, "X{name} {} {} {} {} {model} w={:.4}u l={:.4}u ng={fingers} m=1", net(drain), net(gate), net(source), net(bulk), w * 1e6, l * 1e6).unwrap();
        }
        text
    }

    /// `let` and `print` lines of each device's quantities after an `op`
    fn printed(&self, quantities: &[&str]) -> String {
        let mut text = String::new();
        for device in &self.devices {
            for quantity in quantities {
                writeln!(text, "let {} = abs(@n.x{}.n{}[{quantity}])", vector(&device.name, quantity), device.name.to_ascii_lowercase(), device.model).unwrap();
                writeln!(text, "print {}", vector(&device.name, quantity)).unwrap();
            }
        }
        text
    }

    /// The quiescent point in ngspice
    fn operating_point(&self, ngspice: &Ngspice, name: &str, title: &str) -> Point {
        let mut deck = format!("* tilesizer test: {title}\n");
        deck.push_str(&pdk::CORNERS[0].deck_lines());
        deck.push_str(&self.netlist(false));
        writeln!(deck, ".control\nset num_threads=1\noption numdgt=7\nop\n{}.endc\n.end", self.printed(&["ids"])).unwrap();
        let (_, log) = run(ngspice, name, &deck);
        let id = |device: &str| value(&log, &vector(device, "ids")).unwrap_or_else(|e| panic!("{name}: {e}"));
        Point { id7: [id("M7a"), id("M7b")], id9: [id("M9a"), id("M9b")], id8: [id("M8a"), id("M8b")], id10: [id("M10a"), id("M10b")] }
    }
}

/// Drain currents of both halves at rest
struct Point {
    id7: [f64; 2],
    id9: [f64; 2],
    id8: [f64; 2],
    id10: [f64; 2],
}

impl Point {
    /// X' = I_D9b/I_D7b and K' = I_D10a/I_D8b, the ratios around the loop into output a
    fn ratios(&self) -> (f64, f64) {
        (self.id9[1] / self.id7[1], self.id10[0] / self.id8[1])
    }
}

/// I_D7 against the KCL form I_B/(1 - X'K') and the request's form I_B/(1 - XK). The request's form may be off by the
/// ratio error that `allowed` (an X'K') gives, divided by 1 - XK, and 1% more. Returns the line to print and the failures.
fn compare(point: &Point, ib: f64, x: f64, k: f64, allowed: f64) -> (String, Vec<String>) {
    let (x_eff, k_eff) = point.ratios();
    let id7 = point.id7[0];
    let kcl = model::quiescent_drive_current_with_errors(Current(ib), Current(0.0), x_eff, k_eff).unwrap().0;
    let request = model::quiescent_drive_current(Current(ib), x, k).unwrap().0;
    let xk = x * k;
    let kcl_error = id7 / kcl - 1.0;
    let request_error = id7 / request - 1.0;
    let tolerance = (allowed - xk).abs() / (1.0 - xk) + KCL_TOLERANCE;
    let line = format!(
        "X {x:<4} K {k:<3} XK {xk:.3}: I_D7 {:.3} uA ({:.3} uA in b), X' {x_eff:.4}, K' {k_eff:.4}, X'K' {:.4}, I_B/(1 - X'K') {:.3} uA ({:+.2}%), I_B/(1 - XK) {:.3} uA ({:+.2}%, allowed {:.2}%)",
        id7 * 1e6,
        point.id7[1] * 1e6,
        x_eff * k_eff,
        kcl * 1e6,
        kcl_error * 100.0,
        request * 1e6,
        request_error * 100.0,
        tolerance * 100.0
    );
    let mut failures = Vec::new();
    if !(kcl_error.abs() <= KCL_TOLERANCE) {
        failures.push(format!("X {x} K {k}: I_D7 {:.3} uA is {:+.2}% off I_B/(1 - X'K')", id7 * 1e6, kcl_error * 100.0));
    }
    if !(request_error.abs() <= tolerance) {
        failures.push(format!("X {x} K {k}: I_D7 {:.3} uA is {:+.2}% off I_B/(1 - XK), beyond {:.2}%", id7 * 1e6, request_error * 100.0, tolerance * 100.0));
    }
    if !((point.id7[1] / point.id7[0] - 1.0).abs() <= 1e-3) {
        failures.push(format!("X {x} K {k}: the halves are not at rest alike ({:e} A and {:e} A)", point.id7[0], point.id7[1]));
    }
    (line, failures)
}

// I_D7 = I_B/(1 - XK) over X and K at tt, from section 5.3.1 (equations 5.12 and 5.13) of the thesis "Wide Dynamic Range,
// Low Power Dissipation Optical Preamplifier for Wireless Infrared and LAN Communications"
#[test]
fn quiescent_current_over_x_and_k() {
    let ngspice = simulator();
    let design = design();
    let drawn = Fixture::new(design, &STAGE);
    let ib = design.request.ib;

    let mut failures = Vec::new();
    let mut cases = 0;
    for x in [0.05, 0.1, 0.15, 0.2] {
        for k in [2.0, 3.5, 5.0, 7.0] {
            if x * k >= XK_GUARD - 1e-9 {
                continue;
            }
            let fixture = drawn.drawn_at(x, k);
            let point = fixture.operating_point(&ngspice, &format!("quiescent_x{x}_k{k}"), &format!("dynamic-biasing fixture at X {x}, K {k}"));
            let (x_eff, k_eff) = point.ratios();
            let (line, mut found) = compare(&point, ib, x, k, x_eff * k_eff);
            println!("thesis: {line}, fingers M9 {} M11 {} M8 {} M10 {} M12 {}", fixture.fingers("M9"), fixture.fingers("M11"), fixture.fingers("M8"), fixture.fingers("M10"), fixture.fingers("M12"));
            failures.append(&mut found);
            cases += 1;
        }
    }
    let tt = &design.corners[0].solution;
    println!("thesis: the sizing predicts X' {:.4} and K' {:.4} at X 0.1, K 7", tt.x_eff, tt.k_eff);
    assert!(cases >= 8, "only {cases} cases ran");
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

// M10 of each half drawn 2% wide must show against the ratio error of the fixture as drawn
#[test]
fn widened_m10_is_caught() {
    let ngspice = simulator();
    let design = design();
    let (x, k) = (0.1, 7.0);
    let healthy = Fixture::new(design, &STAGE).drawn_at(x, k);
    let healthy_point = healthy.operating_point(&ngspice, "planted_healthy", "dynamic-biasing fixture as drawn at X 0.1, K 7");
    let (x_eff, k_eff) = healthy_point.ratios();
    let allowed = x_eff * k_eff;

    // Deliberate test bug that must be caught: M10a and M10b 2% wider than the sizing drew them. K' rises by 2%, so
    // X'K' by 0.02 XK = 0.014 and I_D7 by 0.02 XK/(1 - XK) = 4.7% to first order (4.9% without the approximation), on top of the
    // healthy fixture's own offset and well past its allowance of about 1% plus its ratio error over 1 - XK.
    let mut planted = healthy.clone();
    for half in HALVES {
        planted.device_mut(&format!("M10{half}")).w *= PLANTED_WIDENING;
    }
    let point = planted.operating_point(&ngspice, "planted_m10_wide", "dynamic-biasing fixture with M10 2% wide, a deliberate test bug");

    let (healthy_line, healthy_failures) = compare(&healthy_point, design.request.ib, x, k, allowed);
    let (line, failures) = compare(&point, design.request.ib, x, k, allowed);
    let (planted_x, planted_k) = point.ratios();
    let (_, own_failures) = compare(&point, design.request.ib, x, k, planted_x * planted_k);
    println!("thesis: as drawn {healthy_line}");
    println!("thesis: M10 wide {line}");
    println!("thesis: M10 wide moves I_D7 by {:+.2}% from the fixture as drawn", (point.id7[0] / healthy_point.id7[0] - 1.0) * 100.0);
    for failure in &failures {
        println!("thesis: caught: {failure}");
    }
    assert!(healthy_failures.is_empty(), "the fixture as drawn fails: {}", healthy_failures.join("; "));
    assert!(failures.iter().any(|f| f.contains("off I_B/(1 - XK)")), "M10 2% wide was not caught");
    assert!(!failures.iter().any(|f| f.contains("off I_B/(1 - X'K')")), "M10 2% wide broke the KCL form, so the fixture is at fault: {}", failures.join("; "));
    assert!(own_failures.is_empty(), "against its own ratios the planted fixture fails: {}", own_failures.join("; "));
}

// G_m = g_m7 + g_m10 g_m9/g_m8 (thesis equation 5.15) at X 0.1, K 7, and g_m7 - g_m10 g_m9/g_m8 in common mode
#[test]
fn effective_transconductance_at_the_request() {
    let ngspice = simulator();
    let design = design();
    let fixture = Fixture::new(design, &STAGE).drawn_at(0.1, 7.0);

    // The output current is read as a short-circuit current at 1 kHz. R1 reaches each output through a 1 MH choke, so
    // that it still sets the quiescent point (x at the output voltage) but carries no signal. Each x node is driven
    // through 1 F from an AC source, and each output is held at AC ground through 1 F and a zero-volt probe, whose
    // current is then the signal current of M7 and M12 alone. Both capacitors are open at DC, so the .op is the
    // fixture's own quiescent point.
    let mut deck = String::from("* tilesizer test: transconductance of the dynamic-biasing fixture at X 0.1, K 7\n");
    deck.push_str(&pdk::CORNERS[0].deck_lines());
    deck.push_str(&fixture.netlist(true));
    for (half, phase) in HALVES.into_iter().zip([0, 180]) {
        let (out, x) = fixture.nodes(half);
        writeln!(deck, "cdrive{half} {x} drive{half} 1\nvdrive{half} drive{half} 0 dc 0 ac 0.5 {phase}").unwrap();
        writeln!(deck, "chold{half} {out} hold{half} 1\nvhold{half} hold{half} 0 0").unwrap();
    }
    writeln!(deck, ".control\nset num_threads=1\noption numdgt=7\nop").unwrap();
    deck.push_str(&fixture.printed(&["gm", "gds"]));
    writeln!(deck, "ac lin 1 1k 1k\nlet differential = real(i(vholdb) - i(vholda))\nlet quadrature = imag(i(vholdb) - i(vholda))\nprint differential\nprint quadrature").unwrap();
    writeln!(deck, "alter @vdriveb[acphase] = 0\nac lin 1 1k 1k\nlet common = -real(i(vholda) + i(vholdb))\nprint common").unwrap();
    writeln!(deck, ".endc\n.end").unwrap();
    let (_, log) = run(&ngspice, "transconductance", &deck);
    let read = |name: &str| value(&log, name).unwrap_or_else(|e| panic!("transconductance: {e}"));

    // With 0.5 V on each x node in antiphase the differential drive is 1 V, and in common mode each half is at 0.5 V
    let measured = read("differential");
    let quadrature = read("quadrature");
    let common = read("common") / 2.0 / 0.5;
    let gm = |device: &str| Conductance(read(&vector(device, "gm")));
    let (gm7, gm9, gm8, gm10) = (gm("M7a"), gm("M9b"), gm("M8b"), gm("M10a"));
    let predicted = model::effective_transconductance(gm7, gm8, gm9, gm10).0;
    let returned = gm10.0 * gm9.0 / gm8.0;
    let predicted_common = gm7.0 - returned;

    println!("thesis: g_m7 {:.4} mS, g_m9 {:.4} mS, g_m8 {:.4} mS (g_ds8 {:.4} mS), g_m10 {:.4} mS, g_m10 g_m9/g_m8 {:.4} mS", gm7.0 * 1e3, gm9.0 * 1e3, gm8.0 * 1e3, read("m8b_gds") * 1e3, gm10.0 * 1e3, returned * 1e3);
    println!("thesis: G_m measured {:.4} mS, equation 5.15 {:.4} mS ({:+.2}%), quadrature {:.2e} S", measured * 1e3, predicted * 1e3, (measured / predicted - 1.0) * 100.0, quadrature);
    println!("thesis: common mode measured {:.4} mS, g_m7 - g_m10 g_m9/g_m8 {:.4} mS ({:+.2}%)", common * 1e3, predicted_common * 1e3, (common / predicted_common - 1.0) * 100.0);
    assert!((measured / predicted - 1.0).abs() <= GM_TOLERANCE, "G_m {measured:e} S against {predicted:e} S from equation 5.15");
    assert!((common / predicted_common - 1.0).abs() <= GM_TOLERANCE, "common-mode transconductance {common:e} S against {predicted_common:e} S");
}

// i_PD,max = I_B/2 of the traditional stage (thesis section 2.4.2, equation 2.10)
#[test]
fn traditional_limit_is_half_the_bias() {
    let ngspice = simulator();
    let design = design();
    let fixture = Fixture::new(design, &["M7"]);
    let ib = fixture.ib;

    // In the thesis both i_PD (through Rf) and i_o (from the input pair through R1) are drawn out of M7b, and
    // i_o mirrors i_PD (equation 2.7 with Rf = R1 and a large A), so M7b carries I_B - 2 i_PD and cuts off at
    // I_B/2. The fixture has no input pair or Rf, so both currents come from ideal sources: i_PD leaves outn and
    // enters outp, and a current-controlled source copies it as i_o out of xb and into xa, through R1. Because
    // i_o is tied to i_PD by that copy, the point found is fixed by the KCL of the stage (0.495 I_B at the 1%
    // threshold), and the test shows which currents M7b carries, not how well i_o follows i_PD.
    let (out_a, x_a) = fixture.nodes("a");
    let (out_b, x_b) = fixture.nodes("b");
    let (stop, step) = (0.6 * ib, ib / 800.0);
    let rows = (stop / step).round() as usize + 1;
    let mut deck = String::from("* tilesizer test: cut-off of the starved M7 in the traditional stage\n");
    deck.push_str(&pdk::CORNERS[0].deck_lines());
    deck.push_str(&fixture.netlist(false));
    writeln!(deck, "ipd {out_b} sense dc 0\nvsense sense {out_a} 0\nfcopy {x_b} {x_a} vsense 1").unwrap();
    writeln!(deck, ".control\nset num_threads=1\nsave @n.xm7a.nsg13_hv_nmos[ids] @n.xm7b.nsg13_hv_nmos[ids]\ndc ipd 0 {stop:e} {step:e}").unwrap();
    writeln!(deck, "let m7a_id = @n.xm7a.nsg13_hv_nmos[ids]\nlet m7b_id = @n.xm7b.nsg13_hv_nmos[ids]\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nwrdata sweep.dat m7b_id m7a_id\n.endc\n.end").unwrap();
    let (folder, _) = run(&ngspice, "traditional", &deck);
    let data = spice::read_wrdata(&folder.join("sweep.dat"), &["i-sweep", "m7b_id", "m7a_id"], rows).unwrap_or_else(|e| panic!("{e:#}"));
    let sweep: Vec<(f64, f64)> = data.rows.iter().map(|row| (row[0], row[1])).collect();

    let measured = crossing(&sweep, CUTOFF * ib).unwrap_or_else(|e| panic!("M7b: {e}"));
    let predicted = model::traditional_limit(Current(ib)).0;
    println!("thesis: M7b at rest {:.3} uA, cut off ({:.0}% of I_B) at i_PD {:.3} uA, I_B/2 {:.3} uA ({:+.2}%)", sweep[0].1 * 1e6, CUTOFF * 100.0, measured * 1e6, predicted * 1e6, (measured / predicted - 1.0) * 100.0);
    assert!((sweep[0].1 / ib - 1.0).abs() <= KCL_TOLERANCE, "M7b carries {:e} A at rest, not I_B", sweep[0].1);
    assert!((measured / predicted - 1.0).abs() <= LIMIT_TOLERANCE, "M7b cuts off at {measured:e} A against I_B/2 = {predicted:e} A");
}

#[test]
fn reading_faults() {
    assert_eq!(value("No. of Data Rows : 1\nm7a_ids = 1.3597418e-04\n", "m7a_ids").unwrap(), 1.3597418e-04);

    let cases = [
        ("No. of Data Rows : 1\nm7b_ids = 1.3597418e-04\n", "no line 'm7a_ids = ...'"),
        ("No. of Data Rows : 1\nm7a_ids = 1.35974x8e-04\n", "line 2: 'm7a_ids = 1.35974x8e-04' does not hold one number"),
        ("m7a_ids = 1e-4\nm7a_ids = 1e-4\n", "line 2: m7a_ids printed a second time"),
    ];
    for (log, says) in cases {
        let err = value(log, "m7a_ids").unwrap_err().to_string();
        assert!(err.contains(says), "'{says}' missing from '{err}'");
    }

    assert!((crossing(&[(0.0, 4.0), (1.0, 2.0), (2.0, 0.0)], 1.0).unwrap() - 1.5).abs() < 1e-12);
    assert!(crossing(&[(0.0, 4.0), (1.0, 2.0)], 1.0).unwrap_err().to_string().contains("never falls below"));
}
