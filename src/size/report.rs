//! The design file and the sizing report of a finished design.

use std::collections::BTreeMap;

use serde::Serialize;

use super::circuit::{Cell, Mosfet, Resistor, Role};
use super::evaluate::Figures;
use super::solve::Op;
use super::{Design, Request, TRIM_MIDDLE};
use crate::model;
use crate::units::{Capacitance, Conductance, Current, Frequency, Resistance};

/// The instance path of a device inside an instance of `tia`, down to the model that the
/// kit's subcircuit holds, as ngspice names it: `xcore.xm7a.nsg13_hv_nmos`
pub fn probe(device: &Mosfet) -> String {
    let cell = match device.cell {
        Cell::Iref => "xiref",
        Cell::TiaCore => "xcore",
        Cell::TiaInput => "xcore.xinput",
        Cell::TiaFb => "xcore.xfb",
    };
    format!("{cell}.x{}.n{}", device.name, device.model).to_lowercase()
}

#[derive(Serialize)]
struct DeviceEntry<'a> {
    #[serde(flatten)]
    device: &'a Mosfet,
    w: f64,
    probe: String,
    corners: BTreeMap<&'static str, Op>,
}

#[derive(Serialize)]
struct ResistorEntry<'a> {
    #[serde(flatten)]
    resistor: &'a Resistor,
    /// the piece's resistance at each corner
    ohms: BTreeMap<&'static str, f64>,
}

#[derive(Serialize)]
struct CornerEntry<'a> {
    #[serde(flatten)]
    figures: &'a Figures,
    xk: f64,
    pole_ratio: f64,
}

#[derive(Serialize)]
struct DesignFile<'a> {
    generator: &'static str,
    sized_for: &'a str,
    tables: &'a str,
    request: &'a Request,
    targets: &'a super::evaluate::Targets,
    choice: &'a super::Choice,
    candidates: usize,
    proof: &'a super::proof::Proof,
    refused: &'a [super::Refused],
    circuit: &'a super::circuit::Circuit,
    devices: Vec<DeviceEntry<'a>>,
    resistors: Vec<ResistorEntry<'a>>,
    corners: Vec<CornerEntry<'a>>,
}

/// design.json: every device with its geometry, its probe and its predicted operating point
/// at each corner, and every figure of each corner
pub fn design_json(design: &Design, command: &str, tables: &str) -> String {
    let devices = design.circuit.devices();
    let resistors = design.circuit.resistors();
    let file = DesignFile {
        generator: "tilesizer size tia",
        sized_for: command,
        tables,
        request: &design.request,
        targets: &design.targets,
        choice: &design.choice,
        candidates: design.candidates,
        proof: &design.proof,
        refused: &design.refused,
        circuit: &design.circuit,
        devices: devices
            .iter()
            .map(|device| DeviceEntry {
                device,
                w: device.geometry.width(),
                probe: probe(device),
                corners: design.corners.iter().filter_map(|f| f.solution.ops.get(&device.name).map(|op| (f.corner, *op))).collect(),
            })
            .collect(),
        resistors: resistors
            .iter()
            .map(|resistor| ResistorEntry {
                resistor,
                ohms: crate::pdk::CORNERS.iter().filter_map(|c| resistor.resistance(c.res, c.temp).ok().map(|r| (c.name, r))).collect(),
            })
            .collect(),
        corners: design.corners.iter().map(|figures| CornerEntry { figures, xk: figures.solution.xk(), pole_ratio: figures.pole_ratio() }).collect(),
    };
    serde_json::to_string_pretty(&file).expect("a design serialises") + "\n"
}

fn si(value: f64, unit: &str) -> String {
    let magnitude = value.abs();
    let (scale, prefix) = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")]
        .into_iter()
        .find(|(scale, _)| magnitude >= *scale * 0.9995)
        .unwrap_or((1e-15, "f"));
    let scaled = value / scale;
    let digits = if scaled.abs() >= 100.0 { 0 } else if scaled.abs() >= 10.0 { 1 } else { 2 };
    format!("{scaled:.digits$} {prefix}{unit}")
}

fn um(value: f64) -> String {
    crate::lut::microns(value)
}

/// One line on the feedback network: its width and how each segment is cut
pub fn network_line(circuit: &super::circuit::Circuit) -> String {
    let segments: Vec<String> = circuit
        .segments
        .iter()
        .enumerate()
        .map(|(index, segment)| {
            let name = if segment.switch.is_some() { format!("trim {index}") } else { "fixed part".to_string() };
            let bends = if segment.bends > 0 { format!(" with {} bends", segment.bends) } else { String::new() };
            let pieces = if segment.pieces == 1 { "1 piece".to_string() } else { format!("{} pieces", segment.pieces) };
            format!("{name} {pieces} of {} um{bends}", um(segment.l))
        })
        .collect();
    format!("R1 and Rf: rppd {} um wide; {}", um(circuit.resistor_width), segments.join(", "))
}

/// One line on the clamps across R1 and Rf: each pair's devices and how many in series
pub fn clamp_line(circuit: &super::circuit::Circuit) -> String {
    let one = |clamp: &super::circuit::Clamp| {
        let g = clamp.geometry;
        let stack = if clamp.series == 1 { "one diode".to_string() } else { format!("{} diodes in series", clamp.series) };
        format!("{stack} of {} um ({} x {} um) by {} um", um(g.width()), g.fingers, um(g.finger_width), um(g.l))
    };
    format!("clamps: across R1 {}; across Rf {}", one(&circuit.clamp_r1), one(&circuit.clamp_rf))
}

/// What `tilesizer size tia` prints for each candidate that it proves: its choice and
/// clamps, the estimate and the bench at each corner, and the verdict
pub fn proof_lines(candidate: &super::Candidate, index: usize, proof: &super::proof::Proof) -> Vec<String> {
    let c = &candidate.choice;
    let mut lines = vec![format!(
        "proof of candidate {}: input g_m/I_D {}, drive g_m/I_D {} at L = {} um, sensing g_m/I_D {}, C_f {} fF; {}",
        index + 1,
        c.input_gm_id,
        c.drive_gm_id,
        um(c.drive_l),
        c.sense_gm_id,
        (c.cf * 1e15).round(),
        clamp_line(&candidate.circuit)
    )];
    for (f, bench) in candidate.corners.iter().zip(&proof.corners) {
        lines.push(format!(
            "  {:<8} recovery estimate {:>5.1} ns, bench {:>6.1} ns, {:>5.1}% off from {:.0} ns; bandwidth model {:>5.1} MHz, bench {:>5.1} MHz",
            f.corner,
            f.recovery.total / 1e-9,
            bench.recovery,
            bench.deviation * 100.0,
            super::proof::RECOVERY_MAX_NS,
            f.bandwidth / 1e6,
            bench.bandwidth
        ));
    }
    lines.push(format!("  {}", if proof.passed() { "passed".to_string() } else { format!("refused: {}", proof.summary()) }));
    lines
}

/// The recovery section of report.md: the estimate's terms at each corner beside the
/// bench figures of the proof, and the candidates that the benches refused
fn recovery_section(design: &Design, line: &mut impl FnMut(String)) {
    let ns = |t: f64| format!("{:.1}", t / 1e-9);
    line("## Recovery and bandwidth, estimate and bench".into());
    line(String::new());
    line(format!(
        "The estimate follows the large-signal regions of thesis section 5.3 after the tran bench's pulse of {}: the cut-off of the starved M7 (equation 5.18), the currents that the clamps across Rf and R1 take with the starved output at its floor, the charge that the pulse leaves on the inputs, on x and on the outputs, and the settling of the current loop and of the closed loop. Each term is a time from the end of the pulse, they run at once, and the estimate is the slowest. It only ranks the candidates. The proof ran the tran and ac benches on this design's schematic at the six corners with the wiring allowances lumped onto inp, inn, x, the outputs and the gate lines of M8 and M10, and the bench decides: recovery at most {:.0} ns, both outputs inside {:.0}% of quiescent from {:.0} ns on, and at least {:.0} MHz.",
        si(super::RECOVERY_PULSE, "A"),
        super::proof::RECOVERY_MAX_NS,
        super::proof::BAND_AT_MAX * 100.0,
        super::proof::RECOVERY_MAX_NS,
        super::proof::BANDWIDTH_MIN / 1e6
    ));
    line(String::new());
    line(clamp_line(&design.circuit));
    line(String::new());
    line("| corner | cut-off | Rf clamp | its voltage | R1 clamp | its voltage | ΔV_in | ΔV_x | ΔV_out | starved output (ns) | inputs (ns) | x (ns) | current loop (ns) | closed loop (ns) | estimate (ns) | bench recovery (ns) | off quiescent from 36 ns | bandwidth, model | bandwidth, bench |".into());
    line("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|".into());
    for (f, bench) in design.corners.iter().zip(&design.proof.corners) {
        let r = &f.recovery;
        line(format!(
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {:.1} | {:.1}% | {} | {:.1} MHz |",
            f.corner,
            si(r.cutoff, "A"),
            si(r.clamp_rf_current, "A"),
            si(f.clamp_rf_voltage, "V"),
            si(r.clamp_r1_current, "A"),
            si(f.clamp_r1_voltage, "V"),
            si(r.input_step, "V"),
            si(r.x_step, "V"),
            si(r.output_step, "V"),
            ns(r.starved),
            ns(r.inputs),
            ns(r.internal),
            ns(r.current_loop),
            ns(r.closed_loop),
            ns(r.total),
            bench.recovery,
            bench.deviation * 100.0,
            Frequency(f.bandwidth),
            bench.bandwidth
        ));
    }
    line(String::new());
    if design.refused.is_empty() {
        line("The first candidate of the estimate's order passed the proof.".into());
    } else {
        line(format!("The benches refused {} candidate(s) ranked above this one:", design.refused.len()));
        line(String::new());
        for (index, refused) in design.refused.iter().enumerate() {
            let c = &refused.choice;
            let clamps = clamp_line(&super::circuit::Circuit { clamp_r1: c.clamp_r1, clamp_rf: c.clamp_rf, ..design.circuit.clone() });
            line(format!(
                "{}. input g_m/I_D {}, drive g_m/I_D {} at L = {} um, sensing g_m/I_D {}, C_f {}, {clamps}; estimate {} ns, model bandwidth {}: {}",
                index + 1,
                c.input_gm_id,
                c.drive_gm_id,
                um(c.drive_l),
                c.sense_gm_id,
                si(c.cf, "F"),
                ns(refused.recovery_estimate),
                Frequency(refused.bandwidth_model),
                refused.misses
            ));
        }
    }
    line(String::new());
}

/// report.md: the request, the equations at tt with their inputs, the six corners and
/// every device
pub fn report_md(design: &Design, command: &str, tables: &str) -> String {
    let request = &design.request;
    let targets = &design.targets;
    let tt = &design.corners[0];
    let s = &tt.solution;
    let mut text = String::new();
    let mut line = |t: String| {
        text.push_str(&t);
        text.push('\n');
    };

    line("# Sizing report of tia".into());
    line(String::new());
    line(format!("Written by tilesizer size tia for {command}, from the tables in `{tables}`. Every figure below is the sizing's prediction from the characterisation tables, not a simulation of the netlist."));
    line(String::new());
    line("## Request and targets".into());
    line(String::new());
    line("| quantity | value |".into());
    line("|---|---|".into());
    line(format!("| transimpedance aimed at, Rf A/(1 + A) | {} |", request.rf));
    line(format!("| photodiode capacitance C_PD | {} |", request.cpd));
    line(format!("| fixed bias I_B | {} |", request.ib));
    line(format!("| X, K | {}, {} |", request.x, request.k));
    let circuit = &design.circuit;
    line(format!(
        "| drawn M9/M7 and M10/M8, even fingers of one width in each shared row | {}/{} = {:.4}, {}/{} = {:.4} |",
        circuit.copy.fingers,
        circuit.drive.fingers,
        circuit.copy.fingers as f64 / circuit.drive.fingers as f64,
        circuit.feed.fingers,
        circuit.sense.fingers,
        circuit.feed.fingers as f64 / circuit.sense.fingers as f64
    ));
    line(format!("| bandwidth, at every corner | at least {} (the specification's {} times {}) |", si(targets.bandwidth * targets.bandwidth_margin, "Hz"), si(targets.bandwidth, "Hz"), targets.bandwidth_margin));
    line(format!("| second pole over unity-gain frequency | at least {} |", targets.pole_ratio));
    line(format!("| Q of the second pole | at most {} |", targets.q));
    line(format!("| phase margin | at least {} deg |", targets.phase_margin));
    line(format!("| pole at the gates of M8 and M10 | at least {} |", si(targets.gate_pole, "Hz")));
    line(format!("| X'K' at {} sigma of mismatch | at most {} |", targets.sigmas, targets.xk));
    line(format!("| supply current at {} sigma, reference included | at most {} |", targets.sigmas, si(targets.supply, "A")));
    line(format!("| load on each output | {} |", si(targets.load, "F")));
    line(format!("| trim switches on each output, at every corner's code | at most {} ({:.0}% of the load) |", si(targets.switch_load * targets.load, "F"), targets.switch_load * 100.0));
    line(format!("| V_DS above V_dsat of every device in saturation | at least {} |", si(targets.headroom, "V")));
    line(String::new());
    line(format!(
        "The search solved {} candidates (input g_m/I_D, drive g_m/I_D and length, sensing g_m/I_D and C_f, then the clamps across R1 and Rf of the {} cores of widest bandwidth) at six corners and ranked those that meet every target by their recovery estimate at the worst corner. The one proved on the benches has input g_m/I_D {}, drive g_m/I_D {} at L = {} um, sensing g_m/I_D {}, C_f {}.",
        design.candidates,
        super::CORES,
        design.choice.input_gm_id,
        design.choice.drive_gm_id,
        um(design.choice.drive_l),
        design.choice.sense_gm_id,
        si(design.choice.cf, "F")
    ));
    line(String::new());

    line("## Equations at tt".into());
    line(String::new());
    line("| equation | inputs | value |".into());
    line("|---|---|---|".into());
    let id7 = model::quiescent_drive_current(request.ib, request.x, request.k).map(|i| i.0).unwrap_or(f64::NAN);
    line(format!("| I_D7 = I_B/(1 - XK), thesis 5.12 and 5.13 | I_B = {}, X = {}, K = {} | {} |", request.ib, request.x, request.k, si(id7, "A")));
    line(format!(
        "| I_D7 = (I_B + δ)/(1 - X'K'), solved KCL | I_B = {}, δ = {}, X' = {:.4}, K' = {:.4} | {} (solved {}) |",
        si(s.op("M6a").id, "A"),
        si(s.delta, "A"),
        s.x_eff,
        s.k_eff,
        si(model::quiescent_drive_current_with_errors(Current(s.op("M6a").id), Current(s.delta), s.x_eff, s.k_eff).map(|i| i.0).unwrap_or(f64::NAN), "A"),
        si(s.id7, "A")
    ));
    let (m7, m8, m9, m10, m1) = (s.op("M7a"), s.op("M8a"), s.op("M9a"), s.op("M10a"), s.op("M1a"));
    line(format!(
        "| G_m = g_m7 + g_m10 g_m9/g_m8, thesis 5.15 | g_m7 = {}, g_m8 = {}, g_m9 = {}, g_m10 = {} | {} |",
        Conductance(m7.gm),
        Conductance(m8.gm + m8.gds),
        Conductance(m9.gm),
        Conductance(m10.gm),
        Conductance(tt.gm)
    ));
    line(format!("| traditional limit i_PD,max = I_B/2, thesis 2.10 | I_B = {} | {} |", request.ib, si(tt.traditional_limit, "A")));
    line(format!("| cut-off of the starved M7, I_B (1 + XK)/(2 (1 - XK)), from thesis 5.18 | I_B = {}, XK = {:.3} | {} |", request.ib, request.x * request.k, si(tt.starved_cutoff, "A")));
    line(format!(
        "| A = g_m1 R1 (G_m R1 - 1) P/((G_m R1 - 1) P + R1²), P = (R1 ‖ R_o1)(R1 ‖ R_o2) | g_m1 = {}, R1 = {}, G_m = {}, R_o1 = {}, R_o2 = {} | {:.2} |",
        Conductance(tt.gm1),
        Resistance(tt.r1),
        Conductance(tt.gm),
        Resistance(tt.ro1),
        Resistance(tt.ro2),
        tt.gain
    ));
    line(format!("| A with the sign printed in thesis 2.1 and 5.16, not used | the same | {:.2} |", tt.gain_as_printed));
    line(format!("| f_t = A/(2π Rf C), thesis 2.2, C = 2 C_PD + C_in | A = {:.2}, Rf = {}, C = {} | {} |", tt.gain, Resistance(tt.rf), Capacitance(tt.c_input), Frequency(tt.unity_gain)));
    line(format!(
        "| ω_o and Q, thesis 2.4 with G_m = g_m7 | g_m7 = {}, C_i = {}, C_o = {}, C_f = {}, R1 = {} | {}, Q = {:.2} |",
        Conductance(m7.gm),
        Capacitance(tt.c_internal),
        Capacitance(tt.c_output),
        Capacitance(tt.c_feedback),
        Resistance(tt.r1),
        Frequency(tt.second_pole_2_4),
        tt.q_2_4
    ));
    line(format!("| ω_o and Q of the two nodal equations, used for the targets | the same, with R_o1 and R_o2 | {}, Q = {:.2} |", Frequency(tt.second_pole), tt.q));
    line(format!("| right-half-plane zero (g_m7 - 1/R1)/C_f, thesis 2.3 | as above | {} |", Frequency(tt.zero)));
    line(format!("| phase margin and -3 dB bandwidth of the loop | A, f_t, ω_o, Q and the zero | {:.1} deg, {} |", tt.phase_margin, Frequency(tt.bandwidth)));
    line(format!(
        "| phase margin expected on the loop bench, the nodal equations with G_m = g_m7 + g_m10 g_m9/g_m8 rolling off at the gate pole | G_m = {}, gate pole {} | {:.1} deg |",
        Conductance(tt.gm),
        Frequency(tt.gate_pole),
        tt.phase_margin_expected
    ));
    line(format!(
        "| both margins of the schematic, without the wiring allowances | as above | {:.1} deg with G_m = g_m7, {:.1} deg expected on the loop bench |",
        tt.phase_margin_schematic, tt.phase_margin_expected_schematic
    ));
    line(format!("| gate pole of M8 and M10, g_m8/(2π C) | g_m8 = {}, C = C_gg8 + C_gg10 + junctions + wiring = {} | {} ({} on the schematic) |", Conductance(m8.gm + m8.gds), Capacitance(tt.c_gate), Frequency(tt.gate_pole), Frequency(tt.gate_pole_schematic)));
    line(format!("| settling of the current loop to 10%, 2.3/(2π f_p (1 - X'K')) | f_p = {}, X'K' = {:.3} | {} |", Frequency(tt.gate_pole), s.xk(), si(tt.loop_settling, "s")));
    line(format!("| gain peak of the current loop, X'K' over two gate and two output poles | X'K' = {:.3} | {:.3} at {} |", s.xk(), tt.loop_gain_peak, Frequency(tt.loop_gain_peak_at)));
    line(format!("| input pair g_m/I_D | g_m1 = {}, I_D1 = {} | {:.1} /V |", Conductance(m1.gm), si(m1.id, "A"), m1.gm / m1.id));
    line(String::new());

    line("## Node capacitances at tt".into());
    line(String::new());
    line("Each node of one half in differential mode carries the capacitance of its devices and resistors and a wiring allowance for the drawn `tia_core`. Every pole, margin and bandwidth of the targets is taken with the allowances. The schematic has no wiring, so the loop bench on it is compared with the margin without them.".into());
    line(String::new());
    line("| node | devices and resistors | wiring allowance | total |".into());
    line("|---|---|---|---|".into());
    let wiring = super::evaluate::Wiring::DRAWN;
    for (node, total, allowance) in [
        ("input, 2 C_PD included", tt.c_input, wiring.input),
        ("x, C_i", tt.c_internal, wiring.x),
        ("output, the load included, C_o", tt.c_output, wiring.output),
        ("feedback from x to the output, C_f", tt.c_feedback, 0.0),
        ("gate line of M8 and M10", tt.c_gate, wiring.gate),
    ] {
        let wired = if allowance > 0.0 { Capacitance(allowance).to_string() } else { "none".to_string() };
        line(format!("| {node} | {} | {wired} | {} |", Capacitance(total - allowance), Capacitance(total)));
    }
    line(String::new());
    line(format!(
        "Each chain of R1 and Rf also carries {} of wiring in series in the drawn `tia`, which the trim code, the transimpedance, A and every pole of the targets include. The schematic has none, so its own trim search ends on another code: at tt code {}, with a transimpedance of {}.",
        Resistance(wiring.chain),
        tt.trim_code_schematic,
        Resistance(tt.transimpedance_schematic)
    ));
    line(String::new());

    line("## Six corners".into());
    line(String::new());
    line("| corner | supply | supply at 3σ | X'K' | X'K' at 3σ | I_D7 | δ | I_ref | trim code | Z_T | A | f_t | ω_o/ω_t | Q | phase margin | bandwidth | M8/M10 pole |".into());
    line("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|".into());
    for f in &design.corners {
        let s = &f.solution;
        line(format!(
            "| {} | {} | {} | {:.3} | {:.3} | {} | {} | {} | {} | {} | {:.2} | {} | {:.2} | {:.2} | {:.1} deg | {} | {} |",
            f.corner,
            si(s.supply, "A"),
            si(f.supply_guard, "A"),
            s.xk(),
            f.xk_guard,
            si(s.id7, "A"),
            si(s.delta, "A"),
            si(s.iref, "A"),
            f.trim_code,
            Resistance(f.transimpedance),
            f.gain,
            Frequency(f.unity_gain),
            f.pole_ratio(),
            f.q,
            f.phase_margin,
            Frequency(f.bandwidth),
            Frequency(f.gate_pole)
        ));
    }
    line(String::new());
    line(format!("The trim code is the one whose predicted transimpedance lies closest to {}; the drawn value lies halfway between codes {} and {}.", request.rf, TRIM_MIDDLE.0, TRIM_MIDDLE.1));
    line(String::new());

    recovery_section(design, &mut line);

    line("## Feedback network".into());
    line(String::new());
    line(format!(
        "R1 and Rf of both halves and their trim switches form the cell `tia_fb`. Every piece of rppd is {} um wide, the least width on a {} um step from {} um at which the shortest trim segment is at least {} um long (Rppd.e). R1 runs from the output through the trim segments, bit 0 first, and the fixed part to x; Rf runs from its feedback pin through the fixed part and the trim segments, bit 0 last, to the input. Each piece has its own two heads of {} at tt, and a piece longer than {} um is folded into equal legs. Each switch has {:.0}% of its segment's resistance at {}, on with its gate at that corner's supply.",
        um(circuit.resistor_width),
        um(super::RESISTOR_WIDTH_STEP),
        um(super::RESISTOR_WIDTH),
        crate::geom::um(crate::pdk::RPPD_L_MIN),
        Resistance(crate::pdk::rppd_heads(circuit.resistor_width, crate::pdk::CORNERS[0].temp)),
        um(super::LEG_MAX),
        super::SWITCH_SHARE * 100.0,
        super::TRIM_CORNER
    ));
    line(String::new());
    line("| segment | at tt | pieces | bends of each | leg | switch W | switch L | fingers |".into());
    line("|---|---|---|---|---|---|---|---|".into());
    let tt_corner = crate::pdk::CORNERS[0];
    for (index, segment) in circuit.segments.iter().enumerate() {
        let name = if segment.switch.is_some() { format!("trim bit {index}") } else { "fixed part".to_string() };
        let ohms = segment.resistance(circuit.resistor_width, tt_corner.res, tt_corner.temp).map(|r| Resistance(r).to_string()).unwrap_or_else(|e| format!("{e}"));
        let switch = match segment.switch {
            Some(g) => format!("{} u | {} u | {}", um(g.width()), um(g.l), g.fingers),
            None => " |  | ".to_string(),
        };
        line(format!("| {name} | {ohms} | {} | {} | {} u | {switch} |", segment.pieces, segment.bends, um(segment.l)));
    }
    line(String::new());
    line("At each corner, the code, the share of each segment that its switch takes with its gate at the corner's supply, what R1's switches put on each output at that code (Rf's, equal, sit on the input), and the whole capacitance of the output node, the 500 fF load included:".replace("500 fF", &Capacitance(targets.load).to_string()));
    line(String::new());
    line("| corner | code | Z_T | switch bit 0 | bit 1 | bit 2 | switches at the output | output node |".into());
    line("|---|---|---|---|---|---|---|---|".into());
    for f in &design.corners {
        let shares: Vec<String> = f.switch_shares.iter().map(|share| format!("{:.1}%", share * 100.0)).collect();
        line(format!(
            "| {} | {} | {} | {} | {} | {} |",
            f.corner,
            f.trim_code,
            Resistance(f.transimpedance),
            shares.join(" | "),
            Capacitance(f.c_switches),
            Capacitance(f.c_output)
        ));
    }
    line(String::new());
    line(format!(
        "A request whose switches put more than {:.0}% of the load, {}, on an output at the code of any corner is refused.",
        targets.switch_load * 100.0,
        Capacitance(targets.switch_load * targets.load)
    ));
    line(String::new());

    line("## Devices at tt".into());
    line(String::new());
    line("| device | cell | model | W | L | fingers | I_D | g_m | g_m/I_D | V_GS | V_DS | V_SB | V_DS - V_dsat |".into());
    line("|---|---|---|---|---|---|---|---|---|---|---|---|---|".into());
    for device in design.circuit.devices() {
        let g = &device.geometry;
        let row = match s.ops.get(&device.name) {
            Some(op) if matches!(device.role, Role::Active | Role::Diode | Role::Load) => format!(
                "{} | {} | {:.1} | {:.3} | {:.3} | {:.3} | {:.0} mV",
                si(op.id, "A"),
                si(op.gm, "S"),
                op.gm / op.id,
                op.vgs,
                op.vds,
                op.vsb,
                (op.vds - op.vdsat) * 1e3
            ),
            _ => format!("{} |  |  |  |  |  | ", match device.role {
                Role::Off => "off",
                _ => "triode",
            }),
        };
        line(format!("| {} | {} | {} | {} u | {} u | {} | {row} |", device.name, device.cell.name(), device.model, um(g.width()), um(g.l), g.fingers));
    }
    line(String::new());
    line("## Resistors and capacitors".into());
    line(String::new());
    line("| element | cell | from | to | drawn |".into());
    line("|---|---|---|---|---|".into());
    for r in design.circuit.resistors() {
        let bends = if r.bends > 0 { format!(", {} bends", r.bends) } else { String::new() };
        line(format!("| {} | {} | {} | {} | rppd {} u by {} u{bends} |", r.name, r.cell.name(), r.plus, r.minus, um(r.w), um(r.l)));
    }
    for c in design.circuit.capacitors() {
        line(format!("| {} | {} | {} | {} | cap_cmim {} u by {} u |", c.name, c.cell.name(), c.plus, c.minus, um(c.w), um(c.l)));
    }
    line(String::new());
    line(format!("R1 and Rf at tt and code {}, with the wiring: {}. R_s at tt from its drawn length of {} um: {}. Each piece of R1 and Rf is an rppd of its own with its own two heads, and the pieces of a segment meet at joint nets.", tt.trim_code, Resistance(tt.r1), um(design.circuit.rs.l), Resistance(s.rs)));
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn engineering_form() {
        assert_eq!(si(1.52e-3, "A"), "1.52 mA");
        assert_eq!(si(133.3e-6, "A"), "133 uA");
        assert_eq!(si(25e6, "Hz"), "25.0 MHz");
        assert_eq!(si(-0.06e-6, "A"), "-60.0 nA");
    }
}
