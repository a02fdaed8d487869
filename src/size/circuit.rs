//! The devices of `iref`, `tia_core` and `tia_input`: their geometry, their nets in both
//! halves, and the netlist lines that they become.

use serde::Serialize;

use crate::pdk;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
#[serde(rename_all = "snake_case")]
pub enum Cell {
    Iref,
    TiaCore,
    TiaInput,
}

impl Cell {
    pub fn name(self) -> &'static str {
        match self {
            Cell::Iref => "iref",
            Cell::TiaCore => "tia_core",
            Cell::TiaInput => "tia_input",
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
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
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

#[derive(Clone, Debug, Serialize)]
pub struct Resistor {
    pub name: String,
    pub cell: Cell,
    pub plus: String,
    pub minus: String,
    pub w: f64,
    pub l: f64,
}

#[derive(Clone, Debug, Serialize)]
pub struct Capacitor {
    pub name: String,
    pub cell: Cell,
    pub plus: String,
    pub minus: String,
    pub w: f64,
    pub l: f64,
}

/// One segment of R1 or Rf and the trim switch across it, if it has one
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct Segment {
    pub l: f64,
    pub switch: Option<Geometry>,
}

/// The sized circuit. Devices that both halves hold are kept once; `devices` names them.
#[derive(Clone, Debug, Serialize)]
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
    pub clamp: Geometry,
    pub resistor_width: f64,
    /// R1 and Rf, from the output end: the trim segments (bit 0 first), then the fixed part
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

impl Circuit {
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
            add(n("D1"), Cell::TiaCore, Role::Off, self.clamp, [&anode, &anode, &cathode, "vss"]);
            let (anode, cathode) = if s == "a" { (half.fed.to_string(), half.fb.to_string()) } else { (half.fb.to_string(), half.fed.to_string()) };
            add(n("Df"), Cell::TiaCore, Role::Off, self.clamp, [&anode, &anode, &cathode, "vss"]);

            for (chain, top) in [("r1", half.out), ("rf", half.fb)] {
                for (bit, segment) in self.segments.iter().enumerate() {
                    if let Some(switch) = segment.switch {
                        let (near, far) = segment_nets(chain, s, bit, top, &x, half.fed, self.segments.len());
                        add(format!("MT{}{bit}{s}", chain_label(chain)), Cell::TiaCore, Role::Triode, switch, [&near, &format!("trim{bit}"), &far, "vss"]);
                    }
                }
            }
        }
        list
    }

    /// The rppd resistors of R1 and Rf, both halves, and R_s
    pub fn resistors(&self) -> Vec<Resistor> {
        let mut list = vec![self.rs.clone()];
        for half in &HALVES {
            let s = half.suffix;
            let x = format!("x{s}");
            for (chain, top) in [("r1", half.out), ("rf", half.fb)] {
                for (bit, segment) in self.segments.iter().enumerate() {
                    let (near, far) = segment_nets(chain, s, bit, top, &x, half.fed, self.segments.len());
                    list.push(Resistor {
                        name: format!("R{}{bit}{s}", chain_label(chain)),
                        cell: Cell::TiaCore,
                        plus: near,
                        minus: far,
                        w: self.resistor_width,
                        l: segment.l,
                    });
                }
            }
        }
        list
    }

    pub fn capacitors(&self) -> Vec<Capacitor> {
        let Some((w, l)) = self.cf else { return Vec::new() };
        HALVES
            .iter()
            .map(|half| Capacitor { name: format!("Cf{}", half.suffix), cell: Cell::TiaCore, plus: format!("x{}", half.suffix), minus: half.out.to_string(), w, l })
            .collect()
    }
}

fn chain_label(chain: &str) -> &'static str {
    if chain == "r1" {
        "1"
    } else {
        "f"
    }
}

/// The nets at both ends of segment `index` of a chain that runs from `top` (the output
/// end) to the far end: x for R1, the opposite input for Rf
fn segment_nets(chain: &str, suffix: &str, index: usize, top: &str, x: &str, fed: &str, count: usize) -> (String, String) {
    let node = |i: usize| -> String {
        if i == 0 {
            top.to_string()
        } else if i == count {
            if chain == "r1" {
                x.to_string()
            } else {
                fed.to_string()
            }
        } else {
            format!("{chain}{suffix}_{i}")
        }
    };
    (node(index), node(index + 1))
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
    fn widths_round_to_ten_nanometres() {
        assert_eq!(round_width(1.234567e-6), 1.23e-6);
        assert_eq!(round_width(0.1e-6), WIDTH_MIN);
    }

    #[test]
    fn chains_run_from_the_output_to_the_far_end() {
        assert_eq!(segment_nets("r1", "a", 0, "outp", "xa", "inn", 4), ("outp".into(), "r1a_1".into()));
        assert_eq!(segment_nets("r1", "a", 3, "outp", "xa", "inn", 4), ("r1a_3".into(), "xa".into()));
        assert_eq!(segment_nets("rf", "b", 3, "fbn", "xb", "inp", 4), ("rfb_3".into(), "inp".into()));
    }
}
