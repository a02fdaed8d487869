//! The devices of `iref`, `tia_core` and `tia_input`: their geometry, their nets in both
//! halves, and the netlist lines that they become.

use serde::{Deserialize, Serialize};

use crate::pdk;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Cell {
    Iref,
    TiaCore,
    TiaInput,
    TiaFb,
}

impl Cell {
    pub fn name(self) -> &'static str {
        match self {
            Cell::Iref => "iref",
            Cell::TiaCore => "tia_core",
            Cell::TiaInput => "tia_input",
            Cell::TiaFb => "tia_fb",
        }
    }
}

/// How the operating-point check treats a device
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
#[serde(rename_all = "snake_case")]
pub enum Role {
    /// conducts in saturation, compared within the tolerance
    Active,
    /// diode-connected, compared within the tolerance
    Diode,
    /// off at rest: clamps and the start-up device
    Off,
    /// in deep triode with no V_DS to speak of: the trim switches and the start-up sink
    Triode,
    /// the pull-up of the start-up branch, in saturation
    Load,
}

/// Geometry of one MOS device, shared by both halves where it has two
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Geometry {
    pub pmos: bool,
    pub fingers: u32,
    pub finger_width: f64,
    pub l: f64,
}

impl Geometry {
    pub fn new(pmos: bool, fingers: u32, finger_width: f64, l: f64) -> Geometry {
        Geometry { pmos, fingers, finger_width: round_width(finger_width), l }
    }

    /// The fewest fingers of at most `max_finger` that make the width `w`
    pub fn split(pmos: bool, w: f64, l: f64, max_finger: f64) -> Geometry {
        let fingers = (w / max_finger - 1e-9).ceil().max(1.0) as u32;
        Geometry::new(pmos, fingers, w / fingers as f64, l)
    }

    /// The fewest even fingers of at most `max_finger` that make the width `w`, for a
    /// row that begins and ends on a source
    pub fn split_even(pmos: bool, w: f64, l: f64, max_finger: f64) -> Geometry {
        let fingers = 2 * (w / (2.0 * max_finger) - 1e-9).ceil().max(1.0) as u32;
        Geometry::new(pmos, fingers, w / fingers as f64, l)
    }

    pub fn width(&self) -> f64 {
        self.finger_width * self.fingers as f64
    }

    pub fn model(&self) -> &'static str {
        if self.pmos {
            pdk::HV_PMOS
        } else {
            pdk::HV_NMOS
        }
    }

    pub fn scaled(&self, fingers: u32) -> Geometry {
        Geometry { fingers, ..*self }
    }
}

/// A clamp of thesis section 3.2: `series` diode-connected NMOS of one geometry stacked
/// from its anode to its cathode, each with its body on vss
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Clamp {
    pub geometry: Geometry,
    pub series: u32,
}

impl Clamp {
    /// The devices of a stack from the anode, as (name, drain and gate, source): `stem` for
    /// the first, then `stem_2` and on, joined by the nets `net_1` and on
    pub fn stack(&self, stem: &str, net: &str, anode: &str, cathode: &str) -> Vec<(String, String, String)> {
        let node = |k: u32| if k == 0 { anode.to_string() } else if k == self.series { cathode.to_string() } else { format!("{net}_{k}") };
        self.names(stem).into_iter().zip(1..).map(|(name, k)| (name, node(k - 1), node(k))).collect()
    }

    /// The names of the stack's devices from the anode: `stem`, then `stem_2` and on
    pub fn names(&self, stem: &str) -> Vec<String> {
        (1..=self.series).map(|k| if k == 1 { stem.to_string() } else { format!("{stem}_{k}") }).collect()
    }
}

/// Finger widths are drawn on a 10 nm step
pub fn round_width(w: f64) -> f64 {
    let min = WIDTH_MIN;
    ((w * 1e8).round() / 1e8).max(min)
}

/// Least finger width that the generators draw with a contact row
pub const WIDTH_MIN: f64 = 0.3e-6;
/// Widest finger
pub const FINGER_MAX: f64 = 10e-6;

#[derive(Clone, Debug, Serialize)]
pub struct Mosfet {
    pub name: String,
    pub cell: Cell,
    pub role: Role,
    pub model: &'static str,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    #[serde(flatten)]
    pub geometry: Geometry,
}

/// One drawn rppd device: `l` is the length of each of its bends + 1 legs
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Resistor {
    pub name: String,
    pub cell: Cell,
    pub plus: String,
    pub minus: String,
    pub w: f64,
    pub l: f64,
    pub bends: u32,
    /// the chain of the feedback network (r1a, r1b, rfa, rfb) and the segment of it, by
    /// trim bit with the fixed part last; none for R_s
    #[serde(skip_serializing_if = "Option::is_none")]
    pub chain: Option<String>,
    #[serde(skip_serializing_if = "Option::is_none")]
    pub segment: Option<usize>,
}

impl Resistor {
    /// The device's resistance at a section of cornerRES.lib and a temperature
    pub fn resistance(&self, res: &str, temp: f64) -> anyhow::Result<f64> {
        pdk::rppd_folded_resistance(self.w, self.l, self.bends, res, temp)
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Capacitor {
    pub name: String,
    pub cell: Cell,
    pub plus: String,
    pub minus: String,
    pub w: f64,
    pub l: f64,
}

/// One segment of R1 or Rf: `pieces` equal rppd devices in series, each with its own two
/// heads, `bends` bends and legs `l` long, and the trim switch across the whole segment, if
/// it has one
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Segment {
    pub pieces: u32,
    pub l: f64,
    pub bends: u32,
    pub switch: Option<Geometry>,
}

impl Segment {
    /// The segment's resistance at a section of cornerRES.lib and a temperature: every
    /// piece with its body and its two heads
    pub fn resistance(&self, w: f64, res: &str, temp: f64) -> anyhow::Result<f64> {
        Ok(self.pieces as f64 * pdk::rppd_folded_resistance(w, self.l, self.bends, res, temp)?)
    }

    /// Body capacitance of all of the segment's pieces to bn
    pub fn capacitance(&self, w: f64) -> f64 {
        self.pieces as f64 * pdk::rppd_capacitance(w, pdk::rppd_effective_length(w, self.l, self.bends))
    }
}

/// The sized circuit. Devices that both halves hold are kept once; `devices` names them.
/// design.json holds it whole, so a test can read it back.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Circuit {
    // reference
    pub mirror: Geometry,
    pub mirror_cascode: Geometry,
    pub pair_unit: Geometry,
    pub pair_wide: Geometry,
    pub rs: Resistor,
    pub startup_load: Geometry,
    pub startup_sense: Geometry,
    pub startup: Geometry,
    pub replica_input: Geometry,
    pub replica_sink: Geometry,
    pub level_drive: Geometry,
    pub level_cascode: Geometry,
    // amplifier
    pub tail: Geometry,
    pub input: Geometry,
    pub sink: Geometry,
    pub drive: Geometry,
    pub copy: Geometry,
    pub shifter: Geometry,
    pub sense: Geometry,
    pub feed: Geometry,
    pub feed_cascode: Geometry,
    pub bias: Geometry,
    pub bias_cascode: Geometry,
    /// the clamps across R1 and across Rf, sized apart
    pub clamp_r1: Clamp,
    pub clamp_rf: Clamp,
    /// the one rppd width of the feedback network
    pub resistor_width: f64,
    /// R1 and Rf alike: the trim segments by bit, then the fixed part. R1 runs from the
    /// output through the trim segments (bit 0 first) and the fixed part to x; Rf runs from
    /// its feedback pin through the fixed part and the trim segments (bit 0 last) to the input
    pub segments: Vec<Segment>,
    pub cf: Option<(f64, f64)>,
    /// Units of the mirror in the tail, the replica, the level-shift bias and I_B
    pub tail_units: u32,
    pub bias_units: u32,
}

pub const TRIM_BITS: usize = 3;

/// The two halves: the suffix, the nets that differ, and the other half's sensing gate
struct Half {
    suffix: &'static str,
    gate: &'static str,
    fed: &'static str,
    out: &'static str,
    fb: &'static str,
    other: &'static str,
}

const HALVES: [Half; 2] = [
    Half { suffix: "a", gate: "inp", fed: "inn", out: "outp", fb: "fbp", other: "b" },
    Half { suffix: "b", gate: "inn", fed: "inp", out: "outn", fb: "fbn", other: "a" },
];

#[derive(Deserialize)]
struct DesignFile {
    circuit: Circuit,
}

impl Circuit {
    /// The circuit of a design file that `tilesizer size tia` wrote
    pub fn read(path: &std::path::Path) -> anyhow::Result<Circuit> {
        let text = std::fs::read_to_string(path).map_err(|e| anyhow::anyhow!("cannot read {}: {e}; run tilesizer size tia first", path.display()))?;
        let file: DesignFile = serde_json::from_str(&text).map_err(|e| anyhow::anyhow!("{} is not a design file: {e}", path.display()))?;
        Ok(file.circuit)
    }

    /// Every MOS device of the three cells by name
    pub fn devices(&self) -> Vec<Mosfet> {
        let mut list = Vec::new();
        let mut add = |name: String, cell: Cell, role: Role, geometry: Geometry, nets: [&str; 4]| {
            list.push(Mosfet {
                name,
                cell,
                role,
                model: geometry.model(),
                drain: nets[0].to_string(),
                gate: nets[1].to_string(),
                source: nets[2].to_string(),
                bulk: nets[3].to_string(),
                geometry,
            });
        };
        let unit = self.mirror;
        let cascode = self.mirror_cascode;

        // beta multiplier and its start-up
        add("MN1".into(), Cell::Iref, Role::Diode, self.pair_unit, ["gn", "gn", "vss", "vss"]);
        add("MN2".into(), Cell::Iref, Role::Active, self.pair_wide, ["vcp", "gn", "rs", "vss"]);
        add("MP1".into(), Cell::Iref, Role::Active, unit, ["p1", "gp", "vdd", "vdd"]);
        add("MPC1".into(), Cell::Iref, Role::Active, cascode, ["gn", "vcp", "p1", "vdd"]);
        add("MP2".into(), Cell::Iref, Role::Diode, unit, ["gp", "gp", "vdd", "vdd"]);
        add("MPC2".into(), Cell::Iref, Role::Diode, cascode, ["vcp", "vcp", "gp", "vdd"]);
        add("MSP".into(), Cell::Iref, Role::Load, self.startup_load, ["ns", "vb11", "vdd", "vdd"]);
        add("MSN".into(), Cell::Iref, Role::Triode, self.startup_sense, ["ns", "gn", "vss", "vss"]);
        add("MS".into(), Cell::Iref, Role::Off, self.startup, ["vcp", "ns", "gn", "vss"]);

        // tail replica for the gates of M3, and the level-shift bias of M11
        add("M5r".into(), Cell::Iref, Role::Active, unit, ["tr", "gp", "vdd", "vdd"]);
        add("M1r".into(), Cell::Iref, Role::Diode, self.replica_input, ["gn3", "gn3", "tr", "tr"]);
        add("M3r".into(), Cell::Iref, Role::Diode, self.replica_sink, ["gn3", "gn3", "vss", "vss"]);
        add("MPB".into(), Cell::Iref, Role::Active, unit.scaled(self.bias_units), ["vb11", "gp", "vdd", "vdd"]);
        add("M11r".into(), Cell::Iref, Role::Diode, self.level_cascode, ["vb11", "vb11", "m7r", "vss"]);
        add("M7r".into(), Cell::Iref, Role::Diode, self.level_drive, ["m7r", "m7r", "vss", "vss"]);

        // amplifier
        add("M5".into(), Cell::TiaCore, Role::Active, self.tail, ["tail", "gp", "vdd", "vdd"]);
        for half in &HALVES {
            let s = half.suffix;
            let x = format!("x{s}");
            let n = |stem: &str| format!("{stem}{s}");
            add(n("M1"), Cell::TiaInput, Role::Active, self.input, [&x, half.gate, "tail", "tail"]);
            add(n("M3"), Cell::TiaCore, Role::Active, self.sink, [&x, "gn3", "vss", "vss"]);
            add(n("M7"), Cell::TiaCore, Role::Active, self.drive, [half.out, &x, "vss", "vss"]);
            add(n("M6"), Cell::TiaCore, Role::Active, self.bias, [&n("m6"), "gp", "vdd", "vdd"]);
            add(n("M6c"), Cell::TiaCore, Role::Active, self.bias_cascode, [half.out, "vcp", &n("m6"), "vdd"]);
            add(n("M9"), Cell::TiaCore, Role::Active, self.copy, [&n("d9"), &x, "vss", "vss"]);
            add(n("M11"), Cell::TiaCore, Role::Active, self.shifter, [&n("g8"), "vb11", &n("d9"), "vss"]);
            add(n("M8"), Cell::TiaCore, Role::Diode, self.sense, [&n("g8"), &n("g8"), "vdd", "vdd"]);
            add(n("M10"), Cell::TiaCore, Role::Active, self.feed, [&n("m10"), &format!("g8{}", half.other), "vdd", "vdd"]);
            add(n("M12"), Cell::TiaCore, Role::Active, self.feed_cascode, [half.out, "vcp", &n("m10"), "vdd"]);

            // clamps conduct only for the photocurrent that leaves inp and enters inn
            let (anode, cathode) = if s == "a" { (x.clone(), half.out.to_string()) } else { (half.out.to_string(), x.clone()) };
            for (name, top, bottom) in self.clamp_r1.stack(&n("D1"), &n("d1"), &anode, &cathode) {
                add(name, Cell::TiaCore, Role::Off, self.clamp_r1.geometry, [&top, &top, &bottom, "vss"]);
            }
            let (anode, cathode) = if s == "a" { (half.fed.to_string(), half.fb.to_string()) } else { (half.fb.to_string(), half.fed.to_string()) };
            for (name, top, bottom) in self.clamp_rf.stack(&n("Df"), &n("df"), &anode, &cathode) {
                add(name, Cell::TiaCore, Role::Off, self.clamp_rf.geometry, [&top, &top, &bottom, "vss"]);
            }

            for chain in Chain::BOTH {
                for run in self.chain_runs(chain, half) {
                    if let Some(switch) = self.segments[run.segment].switch {
                        add(format!("MT{}{}{s}", chain.label(), run.segment), Cell::TiaFb, Role::Triode, switch, [&run.near, &format!("trim{}", run.segment), &run.far, "vss"]);
                    }
                }
            }
        }
        list
    }

    /// The rppd resistors: R_s, then every drawn piece of R1 and Rf of both halves
    pub fn resistors(&self) -> Vec<Resistor> {
        let mut list = vec![self.rs.clone()];
        for half in &HALVES {
            let s = half.suffix;
            for chain in Chain::BOTH {
                for run in self.chain_runs(chain, half) {
                    let segment = &self.segments[run.segment];
                    for (piece, (plus, minus)) in run.pieces.iter().enumerate() {
                        let stem = format!("R{}{}{s}", chain.label(), run.segment);
                        list.push(Resistor {
                            name: if segment.pieces > 1 { format!("{stem}_{}", piece + 1) } else { stem },
                            cell: Cell::TiaFb,
                            plus: plus.clone(),
                            minus: minus.clone(),
                            w: self.resistor_width,
                            l: segment.l,
                            bends: segment.bends,
                            chain: Some(chain.name(s)),
                            segment: Some(run.segment),
                        });
                    }
                }
            }
        }
        list
    }

    /// The segments of one chain of one half in the order in which they run from the chain's
    /// top (the output or the feedback pin) to its far end (x or the input), with the nets
    /// of every piece
    fn chain_runs(&self, chain: Chain, half: &Half) -> Vec<Run> {
        let order = chain.order(self.segments.len());
        let total: u32 = self.segments.iter().map(|segment| segment.pieces).sum();
        let (top, end) = match chain {
            Chain::R1 => (half.out.to_string(), format!("x{}", half.suffix)),
            Chain::Rf => (half.fb.to_string(), half.fed.to_string()),
        };
        let node = |i: u32| -> String {
            if i == 0 {
                top.clone()
            } else if i == total {
                end.clone()
            } else {
                format!("{}_{i}", chain.name(half.suffix))
            }
        };
        let mut at = 0;
        order
            .into_iter()
            .map(|segment| {
                let start = at;
                let pieces = (0..self.segments[segment].pieces).map(|p| (node(start + p), node(start + p + 1))).collect();
                at += self.segments[segment].pieces;
                Run { segment, near: node(start), far: node(at), pieces }
            })
            .collect()
    }
    pub fn capacitors(&self) -> Vec<Capacitor> {
        let Some((w, l)) = self.cf else { return Vec::new() };
        HALVES
            .iter()
            .map(|half| Capacitor { name: format!("Cf{}", half.suffix), cell: Cell::TiaCore, plus: format!("x{}", half.suffix), minus: half.out.to_string(), w, l })
            .collect()
    }
}

/// The two resistor chains of each half
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Chain {
    R1,
    Rf,
}

impl Chain {
    pub const BOTH: [Chain; 2] = [Chain::R1, Chain::Rf];

    fn label(self) -> &'static str {
        match self {
            Chain::R1 => "1",
            Chain::Rf => "f",
        }
    }

    /// The chain's name in one half, which also names its joint nets: r1a, rfb
    pub fn name(self, suffix: &str) -> String {
        match self {
            Chain::R1 => format!("r1{suffix}"),
            Chain::Rf => format!("rf{suffix}"),
        }
    }

    /// Segment indices from the top: R1 has its trim segments at the output end, bit 0
    /// first, and Rf has them at the input end, bit 0 last, near the input common mode
    pub fn order(self, count: usize) -> Vec<usize> {
        match self {
            Chain::R1 => (0..count).collect(),
            Chain::Rf => (0..count).rev().collect(),
        }
    }
}

/// One segment in its place along a chain: the nets at its two ends and at both ends of
/// each of its pieces
struct Run {
    segment: usize,
    near: String,
    far: String,
    pieces: Vec<(String, String)>,
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn split_keeps_fingers_within_the_limit() {
        let g = Geometry::split(false, 25e-6, 1e-6, FINGER_MAX);
        assert_eq!(g.fingers, 3);
        assert!((g.width() - 25e-6).abs() < 0.05e-6);
        assert_eq!(Geometry::split(true, 4e-6, 1e-6, FINGER_MAX).fingers, 1);
        assert_eq!(Geometry::split(true, 10e-6, 1e-6, FINGER_MAX).fingers, 1);
    }

    #[test]
    fn even_split_rounds_up_to_pairs() {
        assert_eq!(Geometry::split_even(false, 400.16e-6, 2e-6, FINGER_MAX).fingers, 42);
        assert_eq!(Geometry::split_even(false, 400e-6, 2e-6, FINGER_MAX).fingers, 40);
        assert_eq!(Geometry::split_even(false, 400.1e-6, 2e-6, FINGER_MAX).fingers, 42);
        assert_eq!(Geometry::split_even(true, 4e-6, 1e-6, FINGER_MAX).fingers, 2);
        let g = Geometry::split_even(false, 25e-6, 1e-6, FINGER_MAX);
        assert_eq!(g.fingers, 4);
        assert!((g.width() - 25e-6).abs() < 0.05e-6);
    }

    #[test]
    fn widths_round_to_ten_nanometres() {
        assert_eq!(round_width(1.234567e-6), 1.23e-6);
        assert_eq!(round_width(0.1e-6), WIDTH_MIN);
    }

    #[test]
    fn chains_run_from_their_tops_to_the_far_ends() {
        assert_eq!(Chain::R1.order(4), [0, 1, 2, 3]);
        assert_eq!(Chain::Rf.order(4), [3, 2, 1, 0]);
        assert_eq!(Chain::Rf.name("b"), "rfb");
    }
}

#[cfg(test)]
mod clamp_tests {
    use super::*;

    #[test]
    fn stacks_name_their_devices_and_inner_nets() {
        let geometry = Geometry::new(false, 1, 5e-6, 0.45e-6);
        let one = Clamp { geometry, series: 1 };
        assert_eq!(one.stack("D1a", "d1a", "xa", "outp"), [("D1a".to_string(), "xa".to_string(), "outp".to_string())]);
        let three = Clamp { geometry, series: 3 };
        let names: Vec<(String, String, String)> = three.stack("Dfb", "dfb", "fbn", "inp");
        let expected = [("Dfb", "fbn", "dfb_1"), ("Dfb_2", "dfb_1", "dfb_2"), ("Dfb_3", "dfb_2", "inp")];
        assert_eq!(names, expected.map(|(a, b, c)| (a.to_string(), b.to_string(), c.to_string())));
    }
}
