//! The figures of a drawn circuit at one corner: the small-signal model of one half in
//! differential mode, the loop, the current loop, the trim code, the supply current and
//! the guards at 3 sigma of mismatch, each held against the sizing's targets.

use anyhow::{bail, Result};
use serde::Serialize;

use super::circuit::{Circuit, Clamp, Geometry, Role};
use super::solve::{self, Corners, Op, Solution};
use super::{draw, mim, Choice, Request, Tables, RECOVERY_PULSE, SWITCH_L, TRIM_CORNER, TRIM_MIDDLE, WIRING_CHAIN, WIRING_GATE, WIRING_INPUT, WIRING_OUTPUT, WIRING_X};
use crate::lut::{table::Bias, Quantity, WIDTH};
use crate::model::{self, Loop};
use crate::pdk::{self, Corner};
use crate::units::{Capacitance, Conductance, Current, Frequency, Resistance};

/// What the sizing must meet at every corner
#[derive(Clone, Copy, Debug, Serialize)]
pub struct Targets {
    pub bandwidth: f64,
    /// margin on the bandwidth for the parasitics of the layout
    pub bandwidth_margin: f64,
    pub phase_margin: f64,
    pub pole_ratio: f64,
    pub q: f64,
    pub gate_pole: f64,
    pub xk: f64,
    pub supply: f64,
    pub load: f64,
    /// most capacitance that the trim switches may put on each output, as a share of `load`
    pub switch_load: f64,
    /// least V_DS above V_dsat of every device in saturation
    pub headroom: f64,
    pub sigmas: f64,
}

impl Default for Targets {
    fn default() -> Targets {
        Targets {
            bandwidth: 25e6,
            bandwidth_margin: 1.2,
            phase_margin: 55.0,
            pole_ratio: 3.0,
            q: 0.7,
            gate_pole: 60e6,
            xk: 0.8,
            supply: 1.52e-3,
            load: 0.5e-12,
            switch_load: 0.5,
            headroom: 0.05,
            sigmas: 3.0,
        }
    }
}

/// Every figure of one corner
#[derive(Clone, Debug, Serialize)]
pub struct Figures {
    pub corner: &'static str,
    pub solution: Solution,
    pub trim_code: u32,
    pub rf: f64,
    pub r1: f64,
    pub transimpedance: f64,
    /// the code, transimpedance and A of the schematic, which has no wiring in series with
    /// the chains, so that its own trim search ends on another code
    pub trim_code_schematic: u32,
    pub transimpedance_schematic: f64,
    pub gain_schematic: f64,
    pub gm1: f64,
    pub gm: f64,
    pub ro1: f64,
    pub ro2: f64,
    pub gain: f64,
    pub gain_as_printed: f64,
    pub c_input: f64,
    pub c_internal: f64,
    pub c_output: f64,
    pub c_feedback: f64,
    /// the gate line of M8 and M10
    pub c_gate: f64,
    /// what R1's trim switches put on each output at this corner's code
    pub c_switches: f64,
    /// on-resistance of each trim switch over its segment's resistance, bit 0 first, with
    /// the gate at this corner's supply and the chain at the quiescent output voltage
    pub switch_shares: Vec<f64>,
    pub unity_gain: f64,
    pub second_pole: f64,
    pub q: f64,
    pub second_pole_2_4: f64,
    pub q_2_4: f64,
    pub zero: f64,
    pub phase_margin: f64,
    /// with the boost of G_m below the gate pole, for the comparison with the loop bench
    pub phase_margin_expected: f64,
    /// both margins and the bandwidth of the schematic, without the wiring allowances
    pub phase_margin_schematic: f64,
    pub phase_margin_expected_schematic: f64,
    pub bandwidth: f64,
    pub bandwidth_schematic: f64,
    pub peaking_db: f64,
    pub gate_pole: f64,
    pub gate_pole_schematic: f64,
    pub loop_settling: f64,
    pub loop_gain_peak: f64,
    pub loop_gain_peak_at: f64,
    pub xk_sigma: f64,
    pub xk_guard: f64,
    pub supply_guard: f64,
    pub id7_guard: f64,
    pub starved_cutoff: f64,
    pub traditional_limit: f64,
    /// the recovery estimate after the tran bench's pulse, and the voltages that the clamps
    /// across Rf and R1 hold at the currents that it gives them
    pub recovery: model::RecoveryTerms,
    pub clamp_rf_voltage: f64,
    pub clamp_r1_voltage: f64,
    pub saturation: Vec<(String, f64)>,
}

impl Figures {
    pub fn pole_ratio(&self) -> f64 {
        self.second_pole / self.unity_gain
    }

    /// The targets this corner misses, each naming the corner and the value
    pub fn failures(&self, targets: &Targets) -> Vec<String> {
        let mut missed = Vec::new();
        let c = self.corner;
        if self.bandwidth < targets.bandwidth * targets.bandwidth_margin {
            missed.push(format!("bandwidth {:.1} MHz at {c}, below {:.1} MHz", self.bandwidth / 1e6, targets.bandwidth * targets.bandwidth_margin / 1e6));
        }
        if self.pole_ratio() < targets.pole_ratio {
            missed.push(format!("second pole {:.2} times the unity-gain frequency at {c}, below {}", self.pole_ratio(), targets.pole_ratio));
        }
        if self.q > targets.q {
            missed.push(format!("Q {:.2} at {c}, above {}", self.q, targets.q));
        }
        if self.phase_margin < targets.phase_margin {
            missed.push(format!("phase margin {:.1} deg at {c}, below {}", self.phase_margin, targets.phase_margin));
        }
        missed.extend(switch_load_failure(self.c_switches, self.trim_code, c, targets));
        if self.gate_pole < targets.gate_pole {
            missed.push(format!("M8/M10 gate pole {:.1} MHz at {c}, below {:.0} MHz", self.gate_pole / 1e6, targets.gate_pole / 1e6));
        }
        if self.xk_guard > targets.xk {
            missed.push(format!("X'K' {:.3} at 3 sigma at {c}, above {}", self.xk_guard, targets.xk));
        }
        if self.supply_guard > targets.supply {
            missed.push(format!("supply current {:.3} mA at 3 sigma at {c}, above {:.2} mA", self.supply_guard * 1e3, targets.supply * 1e3));
        }
        for (device, margin) in &self.saturation {
            if *margin < targets.headroom {
                missed.push(format!("{device} {:.0} mV above V_dsat at {c}, below {:.0} mV", margin * 1e3, targets.headroom * 1e3));
            }
        }
        missed
    }
}

/// What R1's trim switches put on an output at a corner's code, against the share of the
/// load that they may take
pub fn switch_load_failure(c_switches: f64, code: u32, corner: &str, targets: &Targets) -> Option<String> {
    let most = targets.switch_load * targets.load;
    (!(c_switches <= most)).then(|| {
        format!(
            "trim switches {} on each output at {corner} (code {code}), above {}, {:.0}% of the {} load",
            Capacitance(c_switches),
            Capacitance(most),
            targets.switch_load * 100.0,
            Capacitance(targets.load)
        )
    })
}

/// R1 and Rf at a corner and trim code: every segment, shorted by its switch where the
/// code's bit is set. `node` is the voltage of the chain, near the output's.
pub fn chain_resistance(circuit: &Circuit, kit: &Corners, code: u32, node: f64) -> Result<f64> {
    let corner = kit.corner;
    let mut total = 0.0;
    for (bit, segment) in circuit.segments.iter().enumerate() {
        let r = segment.resistance(circuit.resistor_width, corner.res, corner.temp)?;
        total += match segment.switch {
            Some(switch) if code >> bit & 1 == 1 => {
                let on = switch_conductance(&switch, kit, node)?;
                1.0 / (1.0 / r + on)
            }
            _ => r,
        };
    }
    Ok(total)
}

/// A trim switch on at the supply, with its source and drain at `node`
fn switch_conductance(switch: &Geometry, kit: &Corners, node: f64) -> Result<f64> {
    let point = kit.nmos.at(Bias { l: SWITCH_L, vgs: kit.corner.vdd - node, vds: 0.05, vsb: node })?;
    Ok(point.get(Quantity::Id) / 0.05 * switch.width() / WIDTH)
}

/// On-resistance of each trim switch over its segment's resistance at a corner, bit 0 first
pub fn switch_shares(circuit: &Circuit, kit: &Corners, node: f64) -> Result<Vec<f64>> {
    let corner = kit.corner;
    let mut shares = Vec::new();
    for segment in &circuit.segments {
        if let Some(switch) = segment.switch {
            let r = segment.resistance(circuit.resistor_width, corner.res, corner.temp)?;
            shares.push(1.0 / (switch_conductance(&switch, kit, node)? * r));
        }
    }
    Ok(shares)
}

/// Capacitance to AC ground that one trim switch puts on the nets of its chain, with its
/// source and drain at `node`: both junctions, and the gate's overlaps when it is off or
/// its whole gate capacitance when it is on, since the gate sits on a quiet trim pin
pub fn switch_capacitance(switch: &Geometry, kit: &Corners, node: f64, on: bool) -> Result<f64> {
    let junctions = 2.0 * pdk::drain_junction(false, switch.width(), switch.fingers, node);
    let gate = if on {
        kit.op(switch, kit.corner.vdd - node, 0.05, node)?.cgg
    } else {
        2.0 * kit.op(switch, 0.0, 0.05, node)?.cgd
    };
    Ok(junctions + gate)
}

/// What the trim switches of one chain put on it at a code
pub fn chain_switch_capacitance(circuit: &Circuit, kit: &Corners, code: u32, node: f64) -> Result<f64> {
    let mut total = 0.0;
    for (bit, segment) in circuit.segments.iter().enumerate() {
        if let Some(switch) = segment.switch {
            total += switch_capacitance(&switch, kit, node, code >> bit & 1 == 1)?;
        }
    }
    Ok(total)
}

/// Output conductance of a source under a cascode
fn cascoded_conductance(source: &Op, cascode: &Op) -> f64 {
    source.gds * cascode.gds / (cascode.gm + cascode.gds + source.gds)
}

/// Capacitance across an off clamp from its anode to its cathode, the stack's devices in
/// series, and the junction of its end device at each of its two nodes
fn clamp_capacitance(clamp: &Clamp, kit: &Corners, node: f64) -> Result<(f64, f64)> {
    let device = &clamp.geometry;
    let op = kit.op(device, 0.05, 0.05, node)?;
    let junction = pdk::drain_junction(false, device.width(), device.fingers, node);
    Ok((op.cgd / clamp.series as f64, junction))
}

/// The voltage across a clamp stack that carries `current`, its cathode at `cathode`: each
/// diode at the V_GS that carries the current with its source where the one below leaves it
pub fn clamp_voltage(clamp: &Clamp, kit: &Corners, current: f64, cathode: f64) -> Result<f64> {
    if current <= 0.0 {
        return Ok(0.0);
    }
    let mut across = 0.0;
    for _ in 0..clamp.series {
        across += kit.vgs_for(&clamp.geometry, current, None, cathode + across)?;
    }
    Ok(across)
}

/// G_m and the output resistances of one half at rest
fn small_signal(s: &Solution) -> (Conductance, f64, f64) {
    let (m1, m3, m6, m6c, m7, m8, m9, m10, m12) = (s.op("M1a"), s.op("M3a"), s.op("M6a"), s.op("M6ca"), s.op("M7a"), s.op("M8a"), s.op("M9a"), s.op("M10a"), s.op("M12a"));
    let gm = model::effective_transconductance(Conductance(m7.gm), Conductance(m8.gm + m8.gds), Conductance(m9.gm), Conductance(m10.gm));
    let ro1 = 1.0 / (m1.gds + m3.gds);
    let ro2 = 1.0 / (m7.gds + cascoded_conductance(m6, m6c) + cascoded_conductance(m10, m12));
    (gm, ro1, ro2)
}

/// A of a solved corner with R1 at `r`
fn low_frequency_gain(s: &Solution, r: f64) -> f64 {
    let (gm, ro1, ro2) = small_signal(s);
    model::voltage_gain(Conductance(s.op("M1a").gm), Resistance(r), gm, Resistance(ro1), Resistance(ro2))
}

/// The devices that carry no current at rest, the clamps and the trim switches, with their
/// terminal voltages at a trim code
fn idle_devices(circuit: &Circuit, s: &Solution, code: u32) -> Vec<(String, Op)> {
    let (x, out, vdd) = (s.node("x"), s.node("out"), s.vdd);
    let idle = |vgs: f64, vds: f64, vsb: f64| Op { id: 0.0, gm: 0.0, gds: 0.0, cgg: 0.0, cgd: 0.0, vth: 0.0, vdsat: 0.0, vgs, vds, vsb };
    let mut list = Vec::new();
    for half in ["a", "b"] {
        // D1a conducts from x to the output, D1b from the output to x
        let across = if half == "a" { x - out } else { out - x };
        let share = across / circuit.clamp_r1.series as f64;
        let cathode = if half == "a" { out } else { x };
        for (k, name) in circuit.clamp_r1.names(&format!("D1{half}")).into_iter().enumerate() {
            let below = circuit.clamp_r1.series as f64 - 1.0 - k as f64;
            list.push((name, idle(share, share, cathode + below * share)));
        }
        for name in circuit.clamp_rf.names(&format!("Df{half}")) {
            list.push((name, idle(0.0, 0.0, out)));
        }
        for chain in ["1", "f"] {
            for (bit, segment) in circuit.segments.iter().enumerate() {
                if segment.switch.is_some() {
                    let gate = if code >> bit & 1 == 1 { vdd } else { 0.0 };
                    list.push((format!("MT{chain}{bit}{half}"), idle(gate - out, 0.0, out)));
                }
            }
        }
    }
    list
}

/// Wiring capacitance on each node that sets a pole, in one half, and the wiring
/// resistance in series with each chain of R1 and Rf
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Wiring {
    pub input: f64,
    pub x: f64,
    pub output: f64,
    pub gate: f64,
    pub chain: f64,
}

impl Wiring {
    /// The schematic
    pub const NONE: Wiring = Wiring { input: 0.0, x: 0.0, output: 0.0, gate: 0.0, chain: 0.0 };
    /// The drawn tia
    pub const DRAWN: Wiring = Wiring { input: WIRING_INPUT, x: WIRING_X, output: WIRING_OUTPUT, gate: WIRING_GATE, chain: WIRING_CHAIN };
}

/// Capacitance of each node of one half in differential mode
#[derive(Clone, Copy, Debug)]
struct Nodes {
    input: f64,
    internal: f64,
    output: f64,
    feedback: f64,
    gate: f64,
}

/// The loop of one half with its node capacitances
struct Poles {
    nodes: Nodes,
    unity_gain: f64,
    second_pole: f64,
    q: f64,
    second_pole_2_4: f64,
    q_2_4: f64,
    zero: f64,
    phase_margin: f64,
    phase_margin_expected: f64,
    bandwidth: f64,
    peaking_db: f64,
    gate_pole: f64,
}

impl Poles {
    /// `gm` is G_m with the boost of M9, M8 and M10, `gm7` that of M7 alone and `gm8` the
    /// conductance of the diode M8
    #[allow(clippy::too_many_arguments)]
    fn new(nodes: Nodes, gain: f64, r: f64, ro1: f64, ro2: f64, gm: f64, gm7: f64, gm8: f64) -> Result<Poles> {
        // the pole pair of the two nodal equations with G_m = g_m7 (conservative above the gate pole)
        let (gx, go, g1) = (1.0 / ro1, 1.0 / ro2, 1.0 / r);
        let (ci, co, cf) = (nodes.internal, nodes.output, nodes.feedback);
        let a2 = ci * co + cf * (ci + co);
        let a1 = gx * co + go * ci + g1 * (ci + co) + cf * (gx + go + gm7);
        let a0 = gx * go + g1 * (gx + go + gm7);
        let second_pole = (a0 / a2).sqrt() / (2.0 * std::f64::consts::PI);
        let q = (a0 * a2).sqrt() / a1;
        let (pole_2_4, q_2_4) = model::second_pole(Conductance(gm7), Capacitance(ci), Capacitance(co), Capacitance(cf), Resistance(r));
        let zero = model::right_half_plane_zero(Conductance(gm7), Resistance(r), Capacitance(cf));
        let unity_gain = model::unity_gain_frequency(gain, Resistance(r), Capacitance(nodes.input)).0;
        let feedback_loop = Loop { a: gain, rf: Resistance(r), c: Capacitance(nodes.input), second_pole: Frequency(second_pole), q, zero: Some(zero) };
        let phase_margin = feedback_loop.phase_margin()?;
        let bandwidth = feedback_loop.bandwidth()?.0;
        let peaking_db = feedback_loop.peaking_db();

        // The margin that the loop bench should measure: the stage's nodal equations with the
        // boost of G_m that rolls off at the gate pole. The targets keep the conservative G_m = g_m7.
        let gate_pole = model::gate_pole(Conductance(gm8), Capacitance(nodes.gate));
        let stage = model::Stage { gx, go, g1, ci, co, cf, gm7, boost: gm - gm7, gate_pole };
        let phase_margin_expected = model::StageLoop { a: gain, rf: Resistance(r), c: Capacitance(nodes.input), stage }.phase_margin()?;
        Ok(Poles {
            nodes,
            unity_gain,
            second_pole,
            q,
            second_pole_2_4: pole_2_4.0,
            q_2_4,
            zero: zero.0,
            phase_margin,
            phase_margin_expected,
            bandwidth,
            peaking_db,
            gate_pole: gate_pole.0,
        })
    }
}

/// The figures of a solved corner at the trim code that the production trim would pick
pub fn figures(circuit: &Circuit, request: &Request, kit: &Corners, targets: &Targets, solution: Solution) -> Result<Figures> {
    let saturated = saturated(circuit);
    figures_with(circuit, &saturated, request, kit, targets, solution)
}

/// The devices that must stay in saturation
pub fn saturated(circuit: &Circuit) -> Vec<String> {
    circuit.devices().into_iter().filter(|d| matches!(d.role, Role::Active | Role::Load)).map(|d| d.name).collect()
}

/// Guards that the compensation capacitor cannot change: X'K', the supply and headroom
pub fn quiescent_failures(figures: &Figures, targets: &Targets) -> bool {
    figures.xk_guard > targets.xk || figures.supply_guard > targets.supply || figures.saturation.iter().any(|(_, margin)| *margin < targets.headroom)
}

fn figures_with(circuit: &Circuit, saturated: &[String], request: &Request, kit: &Corners, targets: &Targets, solution: Solution) -> Result<Figures> {
    let corner: Corner = kit.corner;
    let s = &solution;
    let out = s.node("out");
    let m1 = s.op("M1a");
    let m3 = s.op("M3a");
    let m7 = s.op("M7a");
    let m8 = s.op("M8a");
    let m9 = s.op("M9a");
    let m10 = s.op("M10a");
    let m11 = s.op("M11a");
    let m6 = s.op("M6a");
    let m6c = s.op("M6ca");
    let m12 = s.op("M12a");

    let (gm, ro1, ro2) = small_signal(s);

    // The trim code whose transimpedance is closest to the request: on the drawn block, with
    // the wiring in series with the chains, and on the schematic, whose own search in the
    // benches ends on the code that it chooses without that wiring
    let gain_of = |r: f64| model::voltage_gain(Conductance(m1.gm), Resistance(r), gm, Resistance(ro1), Resistance(ro2));
    let trim_with = |wiring: Wiring| -> Result<(u32, f64, f64)> {
        let mut trim = None;
        for code in 0..(1u32 << circuit.segments.iter().filter(|s| s.switch.is_some()).count()) {
            let r = chain_resistance(circuit, kit, code, out)? + wiring.chain;
            let a = gain_of(r);
            let z = r * a / (1.0 + a);
            if trim.is_none_or(|(_, _, best): (u32, f64, f64)| (z - request.rf.0).abs() < (best - request.rf.0).abs()) {
                trim = Some((code, r, z));
            }
        }
        Ok(trim.expect("at least one code"))
    };
    let (trim_code, r, transimpedance) = trim_with(Wiring::DRAWN)?;
    let gain = gain_of(r);
    let gain_as_printed = model::voltage_gain_as_printed(Conductance(m1.gm), Resistance(r), gm, Resistance(ro1), Resistance(ro2));
    let (trim_code_schematic, r_schematic, transimpedance_schematic) = trim_with(Wiring::NONE)?;
    let gain_schematic = gain_of(r_schematic);

    // capacitances of one half in differential mode
    let (r1_clamp_across, r1_clamp_junction) = clamp_capacitance(&circuit.clamp_r1, kit, out)?;
    let (rf_clamp_across, rf_clamp_junction) = clamp_capacitance(&circuit.clamp_rf, kit, out)?;
    // each chain's rppd body, and the trim switches: R1's hang on the output through its
    // short trim segments, Rf's on the input, and both chains sit at the output's voltage
    let resistor: f64 = circuit.segments.iter().map(|segment| segment.capacitance(circuit.resistor_width)).sum();
    let c_switches = chain_switch_capacitance(circuit, kit, trim_code, out)?;
    let switch_shares = switch_shares(circuit, kit, out)?;
    // Rf's switches equal R1's and take the same code
    let devices_input = 2.0 * request.cpd.0 + m1.cgg + resistor / 2.0 + c_switches;
    let devices_internal = (m7.cgg - m7.cgd)
        + m9.cgg
        + m1.cgd
        + pdk::drain_junction(true, circuit.input.width(), circuit.input.fingers, m1.vds)
        + m3.cgd
        + pdk::drain_junction(false, circuit.sink.width(), circuit.sink.fingers, s.node("x"))
        + r1_clamp_junction
        + resistor / 2.0;
    let devices_output = targets.load
        + pdk::drain_junction(false, circuit.drive.width(), circuit.drive.fingers, out)
        + m6c.cgd
        + pdk::drain_junction(true, circuit.bias_cascode.width(), circuit.bias_cascode.fingers, m6c.vds)
        + m12.cgd
        + pdk::drain_junction(true, circuit.feed_cascode.width(), circuit.feed_cascode.fingers, m12.vds)
        + r1_clamp_junction
        + rf_clamp_junction
        + rf_clamp_across
        + c_switches
        + resistor;
    let cf_drawn = circuit.cf.map_or(0.0, |(w, l)| mim(w, l, corner.cap));
    let c_feedback = m7.cgd + cf_drawn + r1_clamp_across;
    let devices_gate = m8.cgg + m10.cgg + pdk::drain_junction(true, circuit.sense.width(), circuit.sense.fingers, m8.vds) + m11.cgd + pdk::drain_junction(false, circuit.shifter.width(), circuit.shifter.fingers, m11.vds);

    // The targets hold for the drawn block, with the wiring allowances; the schematic's
    // margins, without them, are kept for the loop bench on the schematic.
    // Each view at its own trim code, whose chain carries that view's wiring
    let poles = |wiring: Wiring, chain: f64| -> Result<Poles> {
        let nodes = Nodes { input: devices_input + wiring.input, internal: devices_internal + wiring.x, output: devices_output + wiring.output, feedback: c_feedback, gate: devices_gate + wiring.gate };
        Poles::new(nodes, gain_of(chain), chain, ro1, ro2, gm.0, m7.gm, m8.gm + m8.gds)
    };
    let schematic = poles(Wiring::NONE, r_schematic)?;
    let drawn = poles(Wiring::DRAWN, r)?;
    let Poles { nodes, unity_gain, second_pole, q, second_pole_2_4: pole_2_4, q_2_4, zero, phase_margin, phase_margin_expected, bandwidth, peaking_db, gate_pole } = drawn;
    let Nodes { input: c_input, internal: c_internal, output: c_output, gate: c_gate, .. } = nodes;
    let gate_pole = Frequency(gate_pole);

    // the current loop through M9, M8 and M10
    let xk = s.xk();
    let loop_settling = model::current_loop_settling(gate_pole, xk, 0.1)?;
    let output_pole = Frequency(m7.gm / (2.0 * std::f64::consts::PI * c_output));
    let (loop_gain_peak, peak_at) = model::current_loop_gain_peak(xk, gate_pole, output_pole);

    // guards at 3 sigma of mismatch
    let sigma = |name: &str, geometry: &Geometry| -> Result<f64> {
        let op = s.op(name);
        pdk::current_sigma(geometry.model(), geometry.width(), geometry.l, op.gm / op.id)
    };
    let sigma_x = pdk::ratio_sigma(sigma("M9a", &circuit.copy)?, sigma("M7a", &circuit.drive)?);
    let sigma_k = pdk::ratio_sigma(sigma("M10a", &circuit.feed)?, sigma("M8a", &circuit.sense)?);
    let xk_sigma = ((sigma_x * sigma_x + sigma_k * sigma_k) / 2.0).sqrt();
    let xk_guard = xk * (1.0 + targets.sigmas * xk_sigma);
    let unit = circuit.mirror;
    let tail_ratio = pdk::ratio_sigma(sigma("M5", &circuit.tail)?, pdk::current_sigma(unit.model(), unit.width(), unit.l, s.op("M5r").gm / s.op("M5r").id)?);
    let sink_ratio = pdk::ratio_sigma(sigma("M3a", &circuit.sink)? / 2f64.sqrt(), sigma("M3r", &circuit.replica_sink)?);
    let delta_sigma = m3.id * pdk::ratio_sigma(tail_ratio, sink_ratio);
    let ib_sigma = m6.id * pdk::ratio_sigma(sigma("M6a", &circuit.bias)?, sigma("MP2", &unit)?);
    let drive_sigma = (delta_sigma.powi(2) + ib_sigma.powi(2)).sqrt() / (1.0 - xk) + s.id7 * xk * xk_sigma / (1.0 - xk);
    let id7_guard = s.id7 + targets.sigmas * drive_sigma;
    // the pair's threshold difference moves I R_s one for one
    let pair = s.op("MN1");
    let reference_sigma = pdk::ratio_sigma(sigma("MN1", &circuit.pair_unit)?, sigma("MN2", &circuit.pair_wide)?) / (pair.gm / pair.id) / (s.iref * s.rs);
    let supply_sigma = ((s.supply * reference_sigma).powi(2) + (2.0 * (1.0 + s.x_eff) * drive_sigma).powi(2)).sqrt();
    let supply_guard = s.supply + targets.sigmas * supply_sigma;
    let starved = model::starved_cutoff(Current(request.ib.0), request.x, request.k)?.0;
    let traditional = model::traditional_limit(request.ib).0;

    // recovery after the pulse of the tran bench: both clamps have their cathode on the
    // output of the starved half, at its floor
    let start = model::RecoveryStart {
        pulse: RECOVERY_PULSE,
        ib: m6.id,
        xk,
        tail: s.tail,
        rf: r,
        r1: r,
        v_rest: out,
        v_low: m7.vdsat,
        c_input,
        c_internal,
        c_output,
        gate_pole: gate_pole.0,
        bandwidth,
    };
    let (rf_clamp_current, r1_clamp_current) = model::clamp_currents(&start);
    let clamp_rf_voltage = clamp_voltage(&circuit.clamp_rf, kit, rf_clamp_current, m7.vdsat)?;
    let clamp_r1_voltage = clamp_voltage(&circuit.clamp_r1, kit, r1_clamp_current, m7.vdsat)?;
    let recovery = model::recovery_estimate(&start, clamp_rf_voltage, clamp_r1_voltage)?;

    // headroom of every device in saturation
    let saturation = saturated.iter().filter_map(|name| s.ops.get(name).map(|op| (name.clone(), op.vds - op.vdsat))).collect();

    let idle = idle_devices(circuit, &solution, trim_code);
    let mut figures = Figures {
        corner: corner.name,
        trim_code,
        rf: r,
        r1: r,
        transimpedance,
        trim_code_schematic,
        transimpedance_schematic,
        gain_schematic,
        gm1: m1.gm,
        gm: gm.0,
        ro1,
        ro2,
        gain,
        gain_as_printed,
        c_input,
        c_internal,
        c_output,
        c_feedback,
        c_switches,
        switch_shares,
        unity_gain,
        second_pole,
        q,
        c_gate,
        second_pole_2_4: pole_2_4,
        q_2_4,
        zero,
        phase_margin,
        phase_margin_expected,
        phase_margin_schematic: schematic.phase_margin,
        phase_margin_expected_schematic: schematic.phase_margin_expected,
        bandwidth,
        bandwidth_schematic: schematic.bandwidth,
        peaking_db,
        gate_pole: gate_pole.0,
        gate_pole_schematic: schematic.gate_pole,
        loop_settling,
        loop_gain_peak,
        loop_gain_peak_at: peak_at.0,
        xk_sigma,
        xk_guard,
        supply_guard,
        id7_guard,
        starved_cutoff: starved,
        traditional_limit: traditional,
        recovery,
        clamp_rf_voltage,
        clamp_r1_voltage,
        saturation,
        solution,
    };
    figures.solution.ops.extend(idle);
    Ok(figures)
}

/// R1 and Rf of the drawn block halfway between the two middle codes
fn middle_resistance(circuit: &Circuit, kit: &Corners, node: f64) -> Result<f64> {
    Ok((chain_resistance(circuit, kit, TRIM_MIDDLE.0, node)? + chain_resistance(circuit, kit, TRIM_MIDDLE.1, node)?) / 2.0 + Wiring::DRAWN.chain)
}

/// Draw a choice, with Rf and R1 set so that halfway between codes 3 and 4 they give the
/// requested transimpedance at tt,
/// and solve its quiescent point at every corner. The compensation capacitor does not move
/// the quiescent point, so it is set afterwards by `with_cf`.
pub fn solved(request: &Request, choice: &Choice, tables: &Tables) -> Result<(Circuit, Vec<Solution>)> {
    let tt = tables.corner(0);
    let trim = tables.corner(pdk::CORNERS.iter().position(|c| c.name == TRIM_CORNER).expect("the trim corner is one of the six"));
    let mut r = request.rf.0 * 1.07;
    let mut circuit = draw(request, choice, &tt, &trim, r)?;
    {
        let nominal = middle_resistance(&circuit, &tt, 0.9)?;
        let solution = solve::solve(&circuit, &tt, nominal)?;
        // A grows about as R1 does, so with a = A/R1 the chain wanted solves a R^2 - Z a R - Z = 0
        let a = low_frequency_gain(&solution, nominal) / nominal;
        let z = request.rf.0;
        let wanted = (z * a + ((z * a).powi(2) + 4.0 * z * a).sqrt()) / (2.0 * a);
        // the pieces scale with the drawn value, the wiring stays
        let at_middle = middle_resistance(&circuit, &tt, solution.node("out"))?;
        r *= (wanted - Wiring::DRAWN.chain) / (at_middle - Wiring::DRAWN.chain);
        circuit = draw(request, choice, &tt, &trim, r)?;
    }
    let mut solutions = Vec::new();
    for index in 0..pdk::CORNERS.len() {
        let kit = tables.corner(index);
        let nominal = middle_resistance(&circuit, &kit, 0.9)?;
        solutions.push(solve::solve(&circuit, &kit, nominal)?);
    }
    if solutions.is_empty() {
        bail!("no corner");
    }
    Ok((circuit, solutions))
}

/// The figures of every corner with a compensation capacitor of `cf`
pub fn with_cf(request: &Request, circuit: &Circuit, solutions: &[Solution], cf: f64, tables: &Tables, targets: &Targets) -> Result<(Circuit, Vec<Figures>)> {
    let mut circuit = circuit.clone();
    circuit.cf = super::mim_plate(cf);
    let saturated = saturated(&circuit);
    let mut corners = Vec::new();
    for (index, solution) in solutions.iter().enumerate() {
        corners.push(figures_with(&circuit, &saturated, request, &tables.corner(index), targets, solution.clone())?);
    }
    Ok((circuit, corners))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn switch_load_just_inside_and_past_its_limit() {
        let targets = Targets::default();
        assert!(switch_load_failure(249.9e-15, 6, "ss_hot", &targets).is_none());
        assert!(switch_load_failure(250e-15, 6, "ss_hot", &targets).is_none());
        let refused = switch_load_failure(250.3e-15, 6, "ss_hot", &targets).expect("past the limit");
        assert_eq!(refused, "trim switches 250 fF on each output at ss_hot (code 6), above 250 fF, 50% of the 500 fF load");
        assert!(switch_load_failure(596e-15, 5, "tt", &targets).unwrap().starts_with("trim switches 596 fF on each output at tt (code 5)"));
        // an estimate that is not a number is no pass
        assert!(switch_load_failure(f64::NAN, 0, "tt", &targets).is_some());
    }
}
