//! The operating-point check: an ngspice `.op` of the sized netlist at tt against the I_D
//! and g_m that the sizing predicted for every device. The deck prints both values of each
//! device from the model inside the kit's subcircuit, and every device that is off by more
//! than the tolerance in either is listed, worst first.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Result};

pub const TOLERANCE: f64 = 0.15;

/// One device as the sizing predicted it. `probe` is the ngspice path of the model inside
/// the kit's subcircuit, such as `n.xdut.xcore.xm7a.nsg13_hv_nmos`.
#[derive(Clone, Debug, PartialEq)]
pub struct Expected {
    pub name: String,
    pub probe: String,
    pub id: f64,
    pub gm: f64,
}

/// Magnitudes read back from ngspice
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measured {
    pub id: f64,
    pub gm: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Deviation {
    pub name: String,
    pub id_expected: f64,
    pub id_measured: f64,
    pub gm_expected: f64,
    pub gm_measured: f64,
}

impl Deviation {
    pub fn id_error(&self) -> f64 {
        self.id_measured / self.id_expected - 1.0
    }

    pub fn gm_error(&self) -> f64 {
        self.gm_measured / self.gm_expected - 1.0
    }

    pub fn worst(&self) -> f64 {
        let (id, gm) = (self.id_error(), self.gm_error());
        if gm.abs() > id.abs() { gm } else { id }
    }
}

fn vector(name: &str, quantity: &str) -> String {
    format!("{}_{quantity}", name.to_ascii_lowercase())
}

/// The `.control` block of the deck, up to and including `.endc`. Batch mode leaves
/// ngspice after the block, as in the other decks, so there is no `quit`.
pub fn control(devices: &[Expected]) -> String {
    let mut text = String::from(".control\nset num_threads=1\noption numdgt=7\nop\n");
    for device in devices {
        for (quantity, parameter) in [("id", "ids"), ("gm", "gm")] {
            writeln!(text, "let {} = @{}[{parameter}]", vector(&device.name, quantity), device.probe).unwrap();
        }
    }
    for device in devices {
        writeln!(text, "print {}", vector(&device.name, "id")).unwrap();
        writeln!(text, "print {}", vector(&device.name, "gm")).unwrap();
    }
    text.push_str(".endc\n");
    text
}

/// Read the `print` lines of every device from the ngspice log. ngspice-45 prints a
/// scalar as `m1a_id = 7.6759972e-05`. Values are kept as magnitudes, so the sign of a
/// PMOS current does not matter.
pub fn parse(log: &str, devices: &[Expected]) -> Result<BTreeMap<String, Measured>> {
    let mut names = std::collections::BTreeSet::new();
    if let Some(twice) = devices.iter().find(|device| !names.insert(device.name.to_lowercase())) {
        bail!("device {} is listed twice", twice.name);
    }

    let mut measured = BTreeMap::new();
    for device in devices {
        let read = |quantity: &str| -> Result<f64> {
            let name = vector(&device.name, quantity);
            let value = crate::spice::printed(log, &name)?.ok_or_else(|| anyhow!("ngspice log has no {name} line for {}", device.name))?;
            Ok(value.abs())
        };
        measured.insert(device.name.clone(), Measured { id: read("id")?, gm: read("gm")? });
    }
    Ok(measured)
}

/// The devices off by more than TOLERANCE in I_D or g_m, worst first.
pub fn compare(devices: &[Expected], measured: &BTreeMap<String, Measured>) -> Result<Vec<Deviation>> {
    let mut deviations = Vec::new();
    for device in devices {
        for (quantity, value) in [("I_D", device.id), ("g_m", device.gm)] {
            if !(value > 0.0 && value.is_finite()) {
                bail!("{}: expected {quantity} of {value:e} cannot be compared", device.name);
            }
        }
        let Some(values) = measured.get(&device.name) else { bail!("{}: no measured operating point", device.name) };
        if !(values.id.is_finite() && values.gm.is_finite()) {
            bail!("{}: measured I_D {:e} and g_m {:e} are not both finite", device.name, values.id, values.gm);
        }

        let deviation = Deviation {
            name: device.name.clone(),
            id_expected: device.id,
            id_measured: values.id,
            gm_expected: device.gm,
            gm_measured: values.gm,
        };
        if deviation.worst().abs() > TOLERANCE {
            deviations.push(deviation);
        }
    }
    deviations.sort_by(|a, b| b.worst().abs().total_cmp(&a.worst().abs()));
    Ok(deviations)
}

/// One line for each listed device and a summary line of `checked` devices
pub fn lines(deviations: &[Deviation], checked: usize) -> Vec<String> {
    let mut lines: Vec<String> = deviations
        .iter()
        .map(|d| {
            format!(
                "op: {} I_D {:.4e} A against {:.4e} A expected ({:+.1}%), g_m {:.4e} S against {:.4e} S expected ({:+.1}%)",
                d.name,
                d.id_measured,
                d.id_expected,
                100.0 * d.id_error(),
                d.gm_measured,
                d.gm_expected,
                100.0 * d.gm_error()
            )
        })
        .collect();
    lines.push(format!("op: {} of {checked} devices off by more than {:.0}%", deviations.len(), 100.0 * TOLERANCE));
    lines
}

/// A device that the sizing predicts off must carry less than this
pub const OFF_LIMIT: f64 = 100e-9;

#[derive(serde::Deserialize)]
struct DesignDevice {
    name: String,
    role: String,
    probe: String,
    corners: BTreeMap<String, DesignOp>,
}

#[derive(serde::Deserialize)]
struct DesignOp {
    id: f64,
    gm: f64,
}

#[derive(serde::Deserialize)]
struct DesignCorner {
    corner: String,
    trim_code: u32,
    solution: DesignSolution,
}

#[derive(serde::Deserialize)]
struct DesignSolution {
    x_eff: f64,
    k_eff: f64,
    delta: f64,
    tail: f64,
}

/// X' and K' must agree within this, relative
pub const RATIO_TOLERANCE: f64 = 0.05;
/// δ must agree within this share of I_TAIL/2
pub const DELTA_TOLERANCE: f64 = 0.02;

/// The current ratios of the dynamic biasing and the tail error, measured against predicted
#[derive(Clone, Debug, PartialEq)]
pub struct Ratios {
    pub x: (f64, f64),
    pub k: (f64, f64),
    pub delta: (f64, f64),
    pub half_tail: f64,
}

impl Ratios {
    /// From the measured currents of half a: X' = I_D9a/I_D7a, K' = I_D10a/I_D8b (M10a
    /// mirrors M8b) and δ = I_D1a - I_D3a
    pub fn measure(measured: &BTreeMap<String, Measured>, predicted: (f64, f64, f64), tail: f64) -> Result<Ratios> {
        let get = |name: &str| measured.get(name).map(|m| m.id).ok_or_else(|| anyhow!("the .op gives no current of {name}"));
        Ok(Ratios {
            x: (get("M9a")? / get("M7a")?, predicted.0),
            k: (get("M10a")? / get("M8b")?, predicted.1),
            delta: (get("M1a")? - get("M3a")?, predicted.2),
            half_tail: tail / 2.0,
        })
    }

    /// The ones beyond their tolerance, as lines
    pub fn failures(&self) -> Vec<String> {
        let mut out = Vec::new();
        for (name, (measured, predicted)) in [("X'", self.x), ("K'", self.k)] {
            if !((measured / predicted - 1.0).abs() <= RATIO_TOLERANCE) {
                out.push(format!("{name} {measured:.4} against {predicted:.4} predicted, off by more than {:.0}%", RATIO_TOLERANCE * 100.0));
            }
        }
        let (measured, predicted) = self.delta;
        if !((measured - predicted).abs() <= DELTA_TOLERANCE * self.half_tail) {
            out.push(format!("delta {measured:.4e} A against {predicted:.4e} A predicted, apart by more than {:.0}% of I_TAIL/2 ({:.4e} A)", DELTA_TOLERANCE * 100.0, self.half_tail));
        }
        out
    }

    pub fn line(&self) -> String {
        format!(
            "op: X' {:.4} against {:.4}, K' {:.4} against {:.4}, delta {:.3e} A against {:.3e} A predicted",
            self.x.0, self.x.1, self.k.0, self.k.1, self.delta.0, self.delta.1
        )
    }
}

#[derive(serde::Deserialize)]
struct DesignFile {
    devices: Vec<DesignDevice>,
    corners: Vec<DesignCorner>,
}

/// What the check found: the devices beyond the tolerance, the devices predicted off that
/// conduct, and how many of each kind were read
#[derive(Debug)]
pub struct Verdict {
    pub deviations: Vec<Deviation>,
    /// the largest error of any compared device, within the tolerance or not
    pub largest: Option<Deviation>,
    pub conducting: Vec<(String, f64)>,
    pub ratios: Ratios,
    pub compared: usize,
    pub off: usize,
    pub not_compared: Vec<String>,
}

impl Verdict {
    pub fn passed(&self) -> bool {
        self.deviations.is_empty() && self.conducting.is_empty() && self.ratios.failures().is_empty()
    }

    pub fn lines(&self) -> Vec<String> {
        let mut out = lines(&self.deviations, self.compared);
        if let Some(d) = &self.largest {
            out.push(format!("op: largest error {} in I_D {:+.1}% and in g_m {:+.1}%", d.name, d.id_error() * 100.0, d.gm_error() * 100.0));
        }
        for (name, id) in &self.conducting {
            out.push(format!("op: {name} should be off and carries {id:.4e} A, above {OFF_LIMIT:.0e} A"));
        }
        out.push(format!("op: {} devices predicted off, {} of them conducting", self.off, self.conducting.len()));
        out.push(self.ratios.line());
        for failure in self.ratios.failures() {
            out.push(format!("op: {failure}"));
        }
        if !self.not_compared.is_empty() {
            out.push(format!("op: not compared, in deep triode below the tables' least V_DS: {}", self.not_compared.join(", ")));
        }
        out
    }
}

/// A deck's first lines at tt: the corner, the netlist, the supply and a trim code on the
/// pins trim0 to trim2, for a deck that adds its own instance
pub fn supplies_at_tt(title: &str, netlist: &Path, code: u32) -> Result<String> {
    let tt = crate::pdk::CORNERS[0];
    let netlist = netlist.canonicalize().map_err(|e| anyhow!("cannot find {}: {e}", netlist.display()))?;
    let mut text = String::new();
    writeln!(text, "* {title} at {}", tt.name).unwrap();
    text.push_str(&tt.deck_lines());
    writeln!(text, ".include {}", netlist.display()).unwrap();
    writeln!(text, "vdd vdd 0 {}", tt.vdd).unwrap();
    for bit in 0..3 {
        writeln!(text, "vtrim{bit} trim{bit} 0 {}", if code >> bit & 1 == 1 { tt.vdd } else { 0.0 }).unwrap();
    }
    Ok(text)
}

/// The same with `tia` as `xdut`
pub fn tia_at_tt(title: &str, netlist: &Path, code: u32) -> Result<String> {
    let mut text = supplies_at_tt(title, netlist, code)?;
    writeln!(text, "xdut vdd 0 inp inn outp outn trim0 trim1 trim2 tia").unwrap();
    Ok(text)
}

/// The deck of the check: `tia` at tt with the trim code that the sizing predicts there
pub fn deck(netlist: &Path, code: u32, printed: &[Expected]) -> Result<String> {
    let mut text = tia_at_tt("tilesizer check: operating points of tia", netlist, code)?;
    text.push_str(&control(printed));
    writeln!(text, ".end").unwrap();
    Ok(text)
}

/// Runs the check on a netlist and the design file that the sizing wrote with it
pub fn run(netlist: &Path, design: &Path, folder: &Path) -> Result<Verdict> {
    let text = std::fs::read_to_string(design).map_err(|e| anyhow!("cannot read {}: {e}; run tilesizer size tia first", design.display()))?;
    let file: DesignFile = serde_json::from_str(&text).map_err(|e| anyhow!("{} is not a design file: {e}", design.display()))?;
    let Some(tt) = file.corners.iter().find(|c| c.corner == "tt") else { bail!("{} has no tt corner", design.display()) };
    let mut compared = Vec::new();
    let mut off = Vec::new();
    let mut not_compared = Vec::new();
    for device in &file.devices {
        let probe = format!("n.xdut.{}", device.probe);
        match device.role.as_str() {
            "active" | "diode" | "load" => {
                let Some(op) = device.corners.get("tt") else { bail!("{} gives {} no operating point at tt", design.display(), device.name) };
                compared.push(Expected { name: device.name.clone(), probe, id: op.id, gm: op.gm });
            }
            "off" => off.push(Expected { name: device.name.clone(), probe, id: 0.0, gm: 0.0 }),
            "triode" => not_compared.push(device.name.clone()),
            other => bail!("{}: {} has the unknown role '{other}'", design.display(), device.name),
        }
    }
    if compared.is_empty() {
        bail!("{} lists no device to compare", design.display());
    }
    let printed: Vec<Expected> = compared.iter().chain(&off).cloned().collect();
    let deck = deck(netlist, tt.trim_code, &printed)?;
    let ngspice = crate::spice::Ngspice::new()?;
    ngspice.run(folder, &deck)?;
    let log_path = folder.join(crate::spice::LOG);
    let log = std::fs::read_to_string(&log_path).map_err(|e| anyhow!("cannot read {}: {e}", log_path.display()))?;
    let measured = parse(&log, &printed).map_err(|e| anyhow!("{}: {e}", log_path.display()))?;
    let deviations = compare(&compared, &measured)?;
    let largest = compared
        .iter()
        .filter_map(|e| measured.get(&e.name).map(|m| Deviation { name: e.name.clone(), id_expected: e.id, id_measured: m.id, gm_expected: e.gm, gm_measured: m.gm }))
        .max_by(|a, b| a.worst().abs().total_cmp(&b.worst().abs()));
    let conducting = off.iter().filter_map(|d| measured.get(&d.name).filter(|m| m.id > OFF_LIMIT).map(|m| (d.name.clone(), m.id))).collect();
    let ratios = Ratios::measure(&measured, (tt.solution.x_eff, tt.solution.k_eff, tt.solution.delta), tt.solution.tail)?;
    Ok(Verdict { deviations, largest, ratios, conducting, compared: compared.len(), off: off.len(), not_compared })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::{self, Ngspice};

    fn currents(pairs: &[(&str, f64)]) -> BTreeMap<String, Measured> {
        pairs.iter().map(|(n, id)| (n.to_string(), Measured { id: *id, gm: 1e-3 })).collect()
    }

    fn ratios(i9: f64, i10: f64, i1: f64) -> Ratios {
        let measured = currents(&[("M7a", 100e-6), ("M9a", i9), ("M8b", 10e-6), ("M10a", i10), ("M1a", i1), ("M3a", 300e-6)]);
        Ratios::measure(&measured, (0.1, 7.0, 0.0), 600e-6).unwrap()
    }

    // X' 0.1 and K' 7 predicted, delta 0 with I_TAIL/2 = 300 uA, so 6 uA is the limit
    #[test]
    fn ratios_just_inside_and_past_their_limits() {
        assert!(ratios(10.4e-6, 70e-6, 300e-6).failures().is_empty());
        assert_eq!(ratios(10.6e-6, 70e-6, 300e-6).failures().len(), 1);
        assert_eq!(ratios(9.4e-6, 70e-6, 300e-6).failures().len(), 1);
        assert!(ratios(10e-6, 73e-6, 300e-6).failures().is_empty());
        assert!(ratios(10e-6, 74e-6, 300e-6).failures()[0].starts_with("K'"));
        assert!(ratios(10e-6, 66e-6, 300e-6).failures()[0].starts_with("K'"));
        assert!(ratios(10e-6, 70e-6, 305.9e-6).failures().is_empty());
        assert!(ratios(10e-6, 70e-6, 306.1e-6).failures()[0].starts_with("delta"));
        assert!(ratios(10e-6, 70e-6, 293.9e-6).failures()[0].starts_with("delta"));
        assert!(ratios(f64::NAN, 70e-6, 300e-6).failures()[0].starts_with("X'"));
    }

    #[test]
    fn ratios_need_every_current() {
        let measured = currents(&[("M7a", 100e-6), ("M9a", 10e-6), ("M8b", 10e-6), ("M10a", 70e-6), ("M1a", 300e-6)]);
        let err = Ratios::measure(&measured, (0.1, 7.0, 0.0), 600e-6).unwrap_err().to_string();
        assert!(err.contains("M3a"), "{err}");
    }

    fn device(name: &str, id: f64, gm: f64) -> Expected {
        Expected { name: name.to_string(), probe: format!("n.x{}.nsg13_hv_nmos", name.to_ascii_lowercase()), id, gm }
    }

    /// Deviations of one device measured at the given ratios to its expected values
    fn off_by(id_ratio: f64, gm_ratio: f64) -> Vec<Deviation> {
        let devices = [device("M1a", 1e-4, 2e-3)];
        let measured = BTreeMap::from([("M1a".to_string(), Measured { id: 1e-4 * id_ratio, gm: 2e-3 * gm_ratio })]);
        compare(&devices, &measured).unwrap()
    }

    #[test]
    fn id_tolerance_both_ways() {
        for ratio in [1.16, 0.84] {
            let deviations = off_by(ratio, 1.0);
            assert_eq!(deviations.len(), 1, "I_D at {ratio}");
            assert!((deviations[0].worst() - (ratio - 1.0)).abs() < 1e-12);
        }
        for ratio in [1.14, 0.86] {
            assert!(off_by(ratio, 1.0).is_empty(), "I_D at {ratio}");
        }
    }

    #[test]
    fn gm_tolerance_both_ways() {
        for ratio in [1.16, 0.84] {
            let deviations = off_by(1.0, ratio);
            assert_eq!(deviations.len(), 1, "g_m at {ratio}");
            assert!((deviations[0].worst() - (ratio - 1.0)).abs() < 1e-12);
        }
        for ratio in [1.14, 0.86] {
            assert!(off_by(1.0, ratio).is_empty(), "g_m at {ratio}");
        }
    }

    #[test]
    fn worst_first_in_either_order() {
        let a = device("M1a", 1e-4, 1e-3);
        let b = device("M10b", 1e-4, 1e-3);
        let measured = BTreeMap::from([
            ("M1a".to_string(), Measured { id: 1.2e-4, gm: 1e-3 }),
            ("M10b".to_string(), Measured { id: 1e-4, gm: 0.6e-3 }),
        ]);
        for devices in [[a.clone(), b.clone()], [b, a]] {
            let names: Vec<String> = compare(&devices, &measured).unwrap().into_iter().map(|d| d.name).collect();
            assert_eq!(names, ["M10b", "M1a"]);
        }
    }

    #[test]
    fn zero_current_is_a_deviation() {
        let devices = [device("MNref2", 1e-5, 2e-4)];
        let measured = parse("mnref2_id = 0.000000e+00\nmnref2_gm = 0.000000e+00\n", &devices).unwrap();
        let deviations = compare(&devices, &measured).unwrap();
        assert_eq!(deviations.len(), 1);
        assert_eq!(deviations[0].worst(), -1.0);
    }

    #[test]
    fn parse_reads_magnitudes() {
        let devices = [device("M1a", 1e-4, 1e-3), device("MNref2", 1e-5, 2e-4)];
        let log = "No. of Data Rows : 1\nm1a_id = 7.6759972e-05\nm1a_gm = 4.0270453e-04\nmnref2_id = -1.500000e-05\nmnref2_gm = 2.1e-04\n";
        let measured = parse(log, &devices).unwrap();
        assert_eq!(measured["M1a"], Measured { id: 7.6759972e-05, gm: 4.0270453e-04 });
        assert_eq!(measured["MNref2"], Measured { id: 1.5e-05, gm: 2.1e-04 });
    }

    #[test]
    fn parse_faults() {
        let devices = [device("M1a", 1e-4, 1e-3), device("M10b", 1e-4, 1e-3)];
        let good = "m1a_id = 1e-4\nm1a_gm = 1e-3\nm10b_id = 1e-4\nm10b_gm = 1e-3\n";
        assert!(parse(good, &devices).is_ok());
        let cases = [
            ("m1a_id = 1e-4\nm1a_gm = 1e-3\n", "no m10b_id line for M10b"),
            ("m1a_id = 1e-4\nm1a_gm = 1e-3\nm10b_id = 1e-4\n", "no m10b_gm line for M10b"),
            ("m1a_id = 1e-4\nm1a_gm = 1.0x-03\nm10b_id = 1e-4\nm10b_gm = 1e-3\n", "line 2: 'm1a_gm = 1.0x-03'"),
            ("m1a_id = 1e-4\nm1a_gm =\nm10b_id = 1e-4\nm10b_gm = 1e-3\n", "line 2: 'm1a_gm ='"),
            ("m1a_id = 1e-4 2e-4\nm1a_gm = 1e-3\nm10b_id = 1e-4\nm10b_gm = 1e-3\n", "line 1: 'm1a_id = 1e-4 2e-4'"),
            ("m1a_id = nan\nm1a_gm = 1e-3\nm10b_id = 1e-4\nm10b_gm = 1e-3\n", "line 1: 'm1a_id = nan' is not a finite value"),
            ("m1a_id = 1e-4\nm1a_gm = 1e-3\nm10b_id = 1e-4\nm10b_gm = 1e-3\nm1a_id = 1e-4\n", "line 5: m1a_id printed a second time (first on line 1)"),
        ];
        for (log, says) in cases {
            let err = parse(log, &devices).unwrap_err().to_string();
            assert!(err.contains(says), "'{says}' missing from '{err}'");
        }
        let twice = [device("M1a", 1e-4, 1e-3), device("m1A", 1e-4, 1e-3)];
        assert!(parse(good, &twice).unwrap_err().to_string().contains("listed twice"));
    }

    #[test]
    fn compare_faults() {
        let measured = BTreeMap::from([("M1a".to_string(), Measured { id: 1e-4, gm: 1e-3 })]);
        let missing = compare(&[device("M1a", 1e-4, 1e-3), device("M10b", 1e-4, 1e-3)], &measured).unwrap_err();
        assert!(missing.to_string().contains("M10b: no measured operating point"), "{missing}");
        for (id, gm) in [(0.0, 1e-3), (1e-4, -1e-3), (f64::NAN, 1e-3)] {
            assert!(compare(&[device("M1a", id, gm)], &measured).unwrap_err().to_string().contains("cannot be compared"));
        }
    }

    #[test]
    fn printed_list() {
        assert_eq!(lines(&[], 41), ["op: 0 of 41 devices off by more than 15%"]);
        let deviation = Deviation { name: "M7a".into(), id_expected: 1e-4, id_measured: 1.2e-4, gm_expected: 1e-3, gm_measured: 1e-3 };
        let printed = lines(&[deviation], 41);
        assert_eq!(printed[0], "op: M7a I_D 1.2000e-4 A against 1.0000e-4 A expected (+20.0%), g_m 1.0000e-3 S against 1.0000e-3 S expected (+0.0%)");
        assert_eq!(printed[1], "op: 1 of 41 devices off by more than 15%");
    }

    #[test]
    fn real_ngspice_op() {
        let ngspice = Ngspice::new().unwrap();
        let devices = [Expected { name: "M1a".into(), probe: "n.xm.nsg13_hv_nmos".into(), id: 1e-4, gm: 1e-3 }];
        let deck = format!(
            "* tilesizer check op: sg13_hv_nmos at tt, W = 10u, L = 1u, V_GS = 1 V, V_DS = 1.5 V\n.lib cornerMOShv.lib mos_tt\nvg g 0 1\nvd d 0 1.5\nxm d g 0 0 sg13_hv_nmos w=10u l=1u ng=1\n{}.end\n",
            control(&devices)
        );
        let folder = std::env::temp_dir().join(format!("tilesizer-op-{}", std::process::id()));
        ngspice.run(&folder, &deck).unwrap();

        let log = std::fs::read_to_string(folder.join(spice::LOG)).unwrap();
        let measured = parse(&log, &devices).unwrap()["M1a"];
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(measured.id > 1e-6 && measured.id < 1e-3, "{measured:?}");
        assert!(measured.gm > 1e-5 && measured.gm < 1e-2, "{measured:?}");

        // Its own values compare clean
        let devices = [Expected { id: measured.id, gm: measured.gm, ..devices[0].clone() }];
        assert!(compare(&devices, &BTreeMap::from([("M1a".to_string(), measured)])).unwrap().is_empty());
    }
}
