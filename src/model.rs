//! The hand equations of the dynamically biased preamplifier from the thesis "Wide Dynamic Range, Low Power
//! Dissipation Optical Preamplifier for Wireless Infrared and LAN Communications", as typed functions.
//! The sizing uses them to set the bias currents, the gain and the poles before any simulation is run.
//! The voltage gain is the form solved from the nodal equations of the internal stage, because the printed
//! equations 2.1 and 5.16 carry the sign of the R1² term wrongly, and `Loop` checks the differential feedback loop.

use std::f64::consts::PI;
use std::ops::{Add, Div, Mul, Neg, Sub};

use anyhow::{bail, Result};

use crate::units::{Capacitance, Conductance, Current, Frequency, Resistance};

/// A complex number, for transfer functions at s = j 2π f.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn real(re: f64) -> Complex {
        Complex { re, im: 0.0 }
    }

    /// s = j 2π f
    pub fn at(frequency: Frequency) -> Complex {
        Complex { re: 0.0, im: 2.0 * PI * frequency.0 }
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    /// In radians, from -π to π.
    pub fn arg(self) -> f64 {
        self.im.atan2(self.re)
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(self.re * other.re - self.im * other.im, self.re * other.im + self.im * other.re)
    }
}

impl Mul<f64> for Complex {
    type Output = Complex;
    fn mul(self, factor: f64) -> Complex {
        Complex::new(self.re * factor, self.im * factor)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        let norm = other.re * other.re + other.im * other.im;
        Complex::new((self.re * other.re + self.im * other.im) / norm, (self.im * other.re - self.re * other.im) / norm)
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

// Quiescent point

/// Rounds a product of ratios for messages, so that 0.1 × 7 prints as 0.7.
fn shown(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

/// Checks the mirror ratios X and K (or X' and K') and returns their product.
fn loop_gain(x: f64, k: f64, primed: bool) -> Result<f64> {
    let (x_name, k_name) = if primed { ("X'", "K'") } else { ("X", "K") };
    if !(x.is_finite() && x > 0.0) {
        bail!("{x_name} = {x} ({k_name} = {k}) must be a positive, finite ratio");
    }
    if !(k.is_finite() && k > 0.0) {
        bail!("{k_name} = {k} ({x_name} = {x}) must be a positive, finite ratio");
    }
    if x >= 1.0 {
        bail!("{x_name} = {x} ({k_name} = {k}) must stay below 1, because M9 senses only a fraction of the current of M7");
    }
    let xk = x * k;
    if xk >= 1.0 {
        bail!(
            "{x_name}{k_name} = {} ({x_name} = {x}, {k_name} = {k}) must stay below 1, or the dynamic-biasing loop has no finite quiescent point",
            shown(xk)
        );
    }
    Ok(xk)
}

/// I_D7 = I_B/(1 - XK), from the KCL at each output at rest (thesis section 5.3.1, equations 5.12 and 5.13).
pub fn quiescent_drive_current(ib: Current, x: f64, k: f64) -> Result<Current> {
    let xk = loop_gain(x, k, false)?;
    Ok(Current(ib.0 / (1.0 - xk)))
}

/// I_D7 = (I_B + δ)/(1 - X'K'), with the ratios X', K' at the real drain voltages and the tail error δ
/// that flows through R1 into the output.
pub fn quiescent_drive_current_with_errors(ib: Current, delta: Current, x_eff: f64, k_eff: f64) -> Result<Current> {
    let xk = loop_gain(x_eff, k_eff, true)?;
    Ok(Current((ib.0 + delta.0) / (1.0 - xk)))
}

/// G_m = g_m7 + g_m10 g_m9/g_m8, valid below the pole at the gates of M8 and M10 (thesis equation 5.15).
pub fn effective_transconductance(gm7: Conductance, gm8: Conductance, gm9: Conductance, gm10: Conductance) -> Conductance {
    Conductance(gm7.0 + gm10.0 * gm9.0 / gm8.0)
}

/// The photocurrent at which M7 of the traditional design cuts off, I_B/2 (thesis section 2.4.2, equation 2.10).
pub fn traditional_limit(ib: Current) -> Current {
    Current(ib.0 / 2.0)
}

/// The photocurrent at which the starved M7 cuts off in the linear region, I_B (1 + XK)/(2 (1 - XK)).
/// It is equation 5.18 solved for I_D7b = 0, with i_o equal to i_PD.
pub fn starved_cutoff(ib: Current, x: f64, k: f64) -> Result<Current> {
    let xk = loop_gain(x, k, false)?;
    Ok(Current(ib.0 * (1.0 + xk) / (2.0 * (1.0 - xk))))
}

// Voltage amplifier

/// (R1 || R_o1)(R1 || R_o2), through conductances so that an infinite R_o is allowed.
fn parallel_product(r1: Resistance, ro1: Resistance, ro2: Resistance) -> f64 {
    1.0 / ((1.0 / r1.0 + 1.0 / ro1.0) * (1.0 / r1.0 + 1.0 / ro2.0))
}

/// A = g_m1 R1 (G_m R1 - 1) P / ((G_m R1 - 1) P + R1²) with P = (R1 || R_o1)(R1 || R_o2), solved from the
/// two nodal equations of the internal stage. It is equation 5.16 of the thesis with the sign of R1² corrected,
/// so A stays below g_m1 R1.
pub fn voltage_gain(gm1: Conductance, r1: Resistance, gm: Conductance, ro1: Resistance, ro2: Resistance) -> f64 {
    let product = parallel_product(r1, ro1, ro2);
    let loop_term = (gm.0 * r1.0 - 1.0) * product;
    gm1.0 * r1.0 * loop_term / (loop_term + r1.0 * r1.0)
}

/// Equations 2.1 and 5.16 as printed, with -R1² in the denominator. Kept so that the sizing report and a test
/// can show how far the printed form is from the circuit.
pub fn voltage_gain_as_printed(gm1: Conductance, r1: Resistance, gm: Conductance, ro1: Resistance, ro2: Resistance) -> f64 {
    let product = parallel_product(r1, ro1, ro2);
    let loop_term = (gm.0 * r1.0 - 1.0) * product;
    gm1.0 * r1.0 * loop_term / (loop_term - r1.0 * r1.0)
}

/// The two-node small-signal model of the internal stage (thesis figure 2.2 with output resistances).
/// Node x has 1/R_o1 and C_i to ground, R1 and C_f lead from x to the output, and the output has 1/R_o2 and
/// C_o to ground and the transconductor G_m v_x.
#[derive(Clone, Copy, Debug)]
pub struct InternalStage {
    pub gm1: Conductance,
    pub r1: Resistance,
    pub gm: Conductance,
    pub ro1: Resistance,
    pub ro2: Resistance,
    pub ci: Capacitance,
    pub co: Capacitance,
    pub cf: Capacitance,
}

impl InternalStage {
    /// v_out/v_in at the complex frequency s, solved exactly from the two nodal equations.
    /// The current g_m1 v_in flows into node x and G_m v_x is drawn out of the output, so the DC value is
    /// -A as in equations 2.1 and 5.16. Equation 2.3 as printed has the opposite overall sign.
    pub fn transfer(&self, s: Complex) -> Complex {
        let feedback = Complex::real(1.0 / self.r1.0) + s * self.cf.0;
        let node_x = Complex::real(1.0 / self.ro1.0) + s * self.ci.0;
        let node_out = Complex::real(1.0 / self.ro2.0) + s * self.co.0;
        let gm = Complex::real(self.gm.0);
        let numerator = (gm - feedback) * (-self.gm1.0);
        let denominator = node_x * node_out + feedback * (node_x + node_out + gm);
        numerator / denominator
    }
}

/// The right-half-plane zero (g_m2 - 1/R1)/C_f of equation 2.3, in hertz.
pub fn right_half_plane_zero(gm2: Conductance, r1: Resistance, cf: Capacitance) -> Frequency {
    Frequency((gm2.0 - 1.0 / r1.0) / (2.0 * PI * cf.0))
}

// Poles

/// f_t = A/(2π Rf C) (thesis equation 2.2). C is all the capacitance at one input in differential mode,
/// 2 C_PD + C_in, because the photodiode sits across both inputs.
pub fn unity_gain_frequency(a: f64, rf: Resistance, c: Capacitance) -> Frequency {
    Frequency(a / (2.0 * PI * rf.0 * c.0))
}

/// The complex pole pair of the internal stage, ω_o = sqrt(g_m2/(C_i C_o R1)) in hertz and
/// Q = (1/C_f) sqrt(C_i C_o/(g_m2 R1)) (thesis equation 2.4).
pub fn second_pole(gm2: Conductance, ci: Capacitance, co: Capacitance, cf: Capacitance, r1: Resistance) -> (Frequency, f64) {
    let omega = (gm2.0 / (ci.0 * co.0 * r1.0)).sqrt();
    let q = (ci.0 * co.0 / (gm2.0 * r1.0)).sqrt() / cf.0;
    (Frequency(omega / (2.0 * PI)), q)
}

/// g_m8/(2π C), the pole at the gates of M8 and M10, where C = C_gs8 + C_gs10.
pub fn gate_pole(gm8: Conductance, c: Capacitance) -> Frequency {
    Frequency(gm8.0 / (2.0 * PI * c.0))
}

// Current loop

/// The time constant in seconds of the positive current loop through M9, M8 and M10, 1/(2π f_p (1 - X'K')).
pub fn current_loop_time_constant(pole: Frequency, xk: f64) -> Result<f64> {
    if !xk.is_finite() || xk >= 1.0 {
        bail!("X'K' = {} must stay below 1, or the current loop never settles", shown(xk));
    }
    if !(pole.0.is_finite() && pole.0 > 0.0) {
        bail!("the gate pole of the current loop must be a positive frequency, not {pole}");
    }
    Ok(1.0 / (2.0 * PI * pole.0 * (1.0 - xk)))
}

/// The time in seconds for the current loop's error to fall to `fraction` of its start, ln(1/fraction)
/// time constants (2.3 for 10%).
pub fn current_loop_settling(pole: Frequency, xk: f64, fraction: f64) -> Result<f64> {
    if !(fraction > 0.0 && fraction < 1.0) {
        bail!("the settling fraction {fraction} must lie between 0 and 1");
    }
    Ok(current_loop_time_constant(pole, xk)? * (1.0 / fraction).ln())
}

// Recovery after a large pulse

/// What the recovery estimate of one corner starts from, in SI units. The pulse drives
/// the stage past the linear region of thesis section 5.3: the starved output bottoms
/// near V_low, the clamps across Rf and R1 take what Rf and R1 cannot carry there, and
/// the charge that the pulse leaves on the inputs, on `x` and on the outputs must be
/// carried away before the loops settle.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct RecoveryStart {
    pub pulse: f64,
    /// I_B at the corner, the current that lifts the starved output back
    pub ib: f64,
    /// X'K' at the corner
    pub xk: f64,
    /// the tail current at the corner
    pub tail: f64,
    pub rf: f64,
    pub r1: f64,
    /// the output (and input) at rest, and the floor of the starved output, M7's V_dsat
    pub v_rest: f64,
    pub v_low: f64,
    /// one half's capacitances in differential mode: the input with 2 C_PD, x and the output
    pub c_input: f64,
    pub c_internal: f64,
    pub c_output: f64,
    pub gate_pole: f64,
    pub bandwidth: f64,
}

/// The currents that the clamps take during the pulse: across Rf the part of the pulse
/// that Rf cannot carry with the output at its floor, across R1 the part of half the tail,
/// which the pair steers into x, that R1 cannot carry over the same swing
pub fn clamp_currents(start: &RecoveryStart) -> (f64, f64) {
    let swing = (start.v_rest - start.v_low).max(0.0);
    ((start.pulse - swing / start.rf).max(0.0), (start.tail / 2.0 - swing / start.r1).max(0.0))
}

/// The terms of the recovery estimate of one corner, in seconds, and the steps that they come from
#[derive(Clone, Copy, Debug, PartialEq, serde::Serialize)]
pub struct RecoveryTerms {
    /// equation 5.18 at the corner: past it M7 of the starved half is off
    pub cutoff: f64,
    pub clamp_rf_current: f64,
    pub clamp_r1_current: f64,
    /// how far the inputs and x stand from rest when the pulse ends, and the output's swing
    pub input_step: f64,
    pub x_step: f64,
    pub output_step: f64,
    /// the starved output lifted back by I_B alone, C_out ΔV_out/I_B (zero when the pulse
    /// stays below the cut-off)
    pub starved: f64,
    /// the inputs' charge, C_in ΔV_in, carried away at the cut-off current and the current
    /// that Rf carries across the output's swing, ΔV_out/Rf
    pub inputs: f64,
    /// x's charge, C_x ΔV_x, carried away by the sink M3 at half the tail
    pub internal: f64,
    /// the current loop to 10%, ln(10)/(2π f_p (1 - X'K')), and the closed loop to 10%,
    /// ln(10)/(2π f_-3dB)
    pub current_loop: f64,
    pub closed_loop: f64,
    /// the slowest of the five, since they run at once
    pub total: f64,
}

/// The recovery estimate of one corner from the voltages that the clamps across Rf and R1
/// hold at their currents (`clamp_rf` and `clamp_r1`, in volts). Each term is a time that
/// runs from the end of the pulse at once with the others, so the slowest one is the
/// estimate. It only ranks candidates: the tran bench decides.
pub fn recovery_estimate(start: &RecoveryStart, clamp_rf: f64, clamp_r1: f64) -> Result<RecoveryTerms> {
    let finite = [start.pulse, start.ib, start.tail, start.rf, start.r1, start.c_input, start.c_internal, start.c_output, start.bandwidth, clamp_rf, clamp_r1];
    if finite.iter().any(|v| !v.is_finite()) || [start.ib, start.tail, start.rf, start.r1, start.bandwidth].iter().any(|v| *v <= 0.0) {
        bail!("the recovery estimate needs finite, positive currents, resistances and bandwidth");
    }
    let xk = start.xk;
    if !(xk.is_finite() && (0.0..1.0).contains(&xk)) {
        bail!("X'K' = {} must lie from 0 to below 1 for a recovery estimate", shown(xk));
    }
    let cutoff = start.ib * (1.0 + xk) / (2.0 * (1.0 - xk));
    let (clamp_rf_current, clamp_r1_current) = clamp_currents(start);
    let output_step = (start.v_rest - start.v_low).max(0.0);
    let input_step = if clamp_rf_current > 0.0 { (start.v_low + clamp_rf - start.v_rest).max(0.0) } else { 0.0 };
    let x_step = if clamp_r1_current > 0.0 { (start.v_low + clamp_r1 - start.v_rest).max(0.0) } else { 0.0 };
    let starved = if start.pulse > cutoff { start.c_output * output_step / start.ib } else { 0.0 };
    let inputs = start.c_input * input_step / (cutoff + output_step / start.rf);
    let internal = start.c_internal * x_step / (start.tail / 2.0);
    let current_loop = current_loop_settling(Frequency(start.gate_pole), xk, 0.1)?;
    let closed_loop = 10f64.ln() / (2.0 * PI * start.bandwidth);
    let total = [starved, inputs, internal, current_loop, closed_loop].into_iter().fold(0.0, f64::max);
    Ok(RecoveryTerms { cutoff, clamp_rf_current, clamp_r1_current, input_step, x_step, output_step, starved, inputs, internal, current_loop, closed_loop, total })
}

/// Points of the log grid of every sweep here.
const POINTS_PER_DECADE: f64 = 200.0;
const SWEEP_TOP: f64 = 100e9;

/// A log grid from `low` up to 100 GHz.
fn sweep(low: f64) -> impl Iterator<Item = f64> {
    let steps = ((SWEEP_TOP / low).log10() * POINTS_PER_DECADE).ceil() as usize;
    (0..=steps).map(move |i| (low * 10f64.powf(i as f64 / POINTS_PER_DECADE)).min(SWEEP_TOP))
}

/// The greatest |L(jf)| from 1 kHz to 100 GHz and where it lies, for L(s) = X'K'/((1 + s/ω_p)² (1 + s/ω_o)²),
/// two gate poles and two output poles around the loop through both halves. With real poles the greatest
/// value is X'K' at 1 kHz.
pub fn current_loop_gain_peak(xk: f64, gate_pole: Frequency, output_pole: Frequency) -> (f64, Frequency) {
    let gain = |f: f64| {
        let s = Complex::at(Frequency(f));
        let gate = Complex::real(1.0) + s * (1.0 / (2.0 * PI * gate_pole.0));
        let output = Complex::real(1.0) + s * (1.0 / (2.0 * PI * output_pole.0));
        xk.abs() / (gate * gate * output * output).abs()
    };
    sweep(1e3).map(|f| (gain(f), Frequency(f))).fold((0.0, Frequency(1e3)), |best, point| if point.0 > best.0 { point } else { best })
}

// Feedback loop

/// The differential feedback loop T(s) = A (1 - s/ω_z) / ((1 + s Rf C)(1 + s/(Q ω_o) + s²/ω_o²)), with the
/// dominant pole of equation 2.2, the pole pair of equation 2.4 and, when given, the right-half-plane zero
/// of equation 2.3. C is the capacitance at one input in differential mode.
#[derive(Clone, Copy, Debug)]
pub struct Loop {
    pub a: f64,
    pub rf: Resistance,
    pub c: Capacitance,
    pub second_pole: Frequency,
    pub q: f64,
    pub zero: Option<Frequency>,
}

impl Loop {
    pub fn gain(&self, f: Frequency) -> Complex {
        let s = Complex::at(f);
        let one = Complex::real(1.0);
        let omega = 2.0 * PI * self.second_pole.0;
        let dominant = one + s * (self.rf.0 * self.c.0);
        let pair = one + s * (1.0 / (self.q * omega)) + s * s * (1.0 / (omega * omega));
        let zero = match self.zero {
            Some(zero) => one - s * (1.0 / (2.0 * PI * zero.0)),
            None => one,
        };
        zero * self.a / (dominant * pair)
    }

    /// Phase of T in degrees, summed factor by factor so that it never wraps.
    fn phase(&self, f: f64) -> f64 {
        let ratio = f / self.second_pole.0;
        let dominant = (2.0 * PI * f * self.rf.0 * self.c.0).atan();
        let pair = (ratio / self.q).atan2(1.0 - ratio * ratio);
        let zero = self.zero.map_or(0.0, |zero| (f / zero.0).atan());
        -(dominant + pair + zero).to_degrees()
    }

    /// Three decades below the lowest pole or zero, where T is still its DC value.
    fn sweep_start(&self) -> f64 {
        let dominant = 1.0 / (2.0 * PI * self.rf.0 * self.c.0);
        let lowest = self.zero.map_or(f64::INFINITY, |zero| zero.0).min(dominant).min(self.second_pole.0);
        lowest * 1e-3
    }

    /// The first frequency where `value` falls below `level`, by the log grid and then bisection.
    fn first_fall(&self, value: impl Fn(f64) -> f64, level: f64) -> Option<f64> {
        let mut previous = self.sweep_start();
        for f in sweep(previous) {
            if value(f) < level {
                let (mut low, mut high) = (previous, f);
                for _ in 0..60 {
                    let middle = (low * high).sqrt();
                    if value(middle) < level {
                        high = middle;
                    } else {
                        low = middle;
                    }
                }
                return Some((low * high).sqrt());
            }
            previous = f;
        }
        None
    }

    /// The frequency where |T| first falls to 1.
    pub fn crossover(&self) -> Result<Frequency> {
        if self.a.is_nan() || self.a <= 1.0 {
            bail!("A = {} gives no crossover, because the loop gain never reaches 1", self.a);
        }
        match self.first_fall(|f| self.gain(Frequency(f)).abs(), 1.0) {
            Some(f) => Ok(Frequency(f)),
            None => bail!("the loop gain of A = {} stays above 1 up to {}", self.a, Frequency(SWEEP_TOP)),
        }
    }

    /// 180° plus the phase of T at the crossover, in degrees.
    pub fn phase_margin(&self) -> Result<f64> {
        Ok(180.0 + self.phase(self.crossover()?.0))
    }

    /// Rf A/(1 + A), the DC value of each output over i_PD.
    pub fn transimpedance(&self) -> Resistance {
        Resistance(self.rf.0 * self.a / (1.0 + self.a))
    }

    /// |Rf T/(1 + T)| over its DC value.
    fn closed_loop(&self, f: f64) -> f64 {
        let t = self.gain(Frequency(f));
        (t / (Complex::real(1.0) + t)).abs() * (1.0 + self.a) / self.a
    }

    /// The first frequency where the closed loop falls 3 dB below its DC value. Peaking before it is allowed.
    pub fn bandwidth(&self) -> Result<Frequency> {
        match self.first_fall(|f| self.closed_loop(f), 0.5f64.sqrt()) {
            Some(f) => Ok(Frequency(f)),
            None => bail!("the closed loop stays within 3 dB of its DC value up to {}", Frequency(SWEEP_TOP)),
        }
    }

    /// The greatest rise of the closed loop above its DC value, in dB, 0 without peaking.
    pub fn peaking_db(&self) -> f64 {
        let highest = sweep(self.sweep_start()).map(|f| self.closed_loop(f)).fold(1.0, f64::max);
        20.0 * highest.log10()
    }
}

/// The internal stage of one half in differential mode, from the two nodal equations at x
/// and at the output. Its transconductance is that of thesis equation 5.15 below the pole
/// at the gates of M8 and M10 and falls back to g_m7 above it, so the right-half-plane
/// zero of C_f and the boost of the dynamic biasing are both inside.
#[derive(Clone, Copy, Debug)]
pub struct Stage {
    /// conductances at x, at the output, and of R1
    pub gx: f64,
    pub go: f64,
    pub g1: f64,
    /// capacitances at x, at the output, and from x to the output
    pub ci: f64,
    pub co: f64,
    pub cf: f64,
    pub gm7: f64,
    /// g_m10 g_m9/g_m8, the part of G_m that the current loop adds
    pub boost: f64,
    pub gate_pole: Frequency,
}

impl Stage {
    /// v_out over a current drawn out of x, so positive at DC
    pub fn response(&self, f: f64) -> Complex {
        let s = Complex::at(Frequency(f));
        let one = Complex::real(1.0);
        let feedback = Complex::real(self.g1) + s * self.cf;
        let gm = Complex::real(self.gm7) + Complex::real(self.boost) / (one + s * (1.0 / (2.0 * PI * self.gate_pole.0)));
        let x = Complex::real(self.gx) + s * self.ci + feedback;
        let out = Complex::real(self.go) + s * self.co + feedback;
        let transfer = gm - feedback;
        transfer / (x * out + feedback * transfer)
    }
}

/// The feedback loop with the stage's own response in place of the pole pair of `Loop`:
/// T = A (H(f)/H(0))/(1 + s Rf C)
#[derive(Clone, Copy, Debug)]
pub struct StageLoop {
    pub a: f64,
    pub rf: Resistance,
    pub c: Capacitance,
    pub stage: Stage,
}

impl StageLoop {
    pub fn gain(&self, f: f64) -> Complex {
        let dominant = Complex::real(1.0) + Complex::at(Frequency(f)) * (self.rf.0 * self.c.0);
        self.stage.response(f) / self.stage.response(0.0) * self.a / dominant
    }

    /// 180° plus the phase of T where |T| first falls to 1. The phase is followed along the
    /// sweep, so it never wraps.
    pub fn phase_margin(&self) -> Result<f64> {
        if self.a.is_nan() || self.a <= 1.0 {
            bail!("A = {} gives no crossover, because the loop gain never reaches 1", self.a);
        }
        let start = 1e-3 / (2.0 * PI * self.rf.0 * self.c.0);
        let mut phase = self.gain(start).arg();
        let mut previous = start;
        for f in sweep(start) {
            let gain = self.gain(f);
            phase += (gain / self.gain(previous)).arg();
            if gain.abs() < 1.0 {
                let (mut low, mut high) = (previous, f);
                for _ in 0..60 {
                    let middle = (low * high).sqrt();
                    if self.gain(middle).abs() < 1.0 {
                        high = middle;
                    } else {
                        low = middle;
                    }
                }
                let crossing = (low * high).sqrt();
                return Ok(180.0 + (phase - (gain / self.gain(crossing)).arg()).to_degrees());
            }
            previous = f;
        }
        bail!("the loop gain of A = {} stays above 1 up to {}", self.a, Frequency(SWEEP_TOP))
    }
}

#[cfg(test)]
mod tests {

    fn recovery_start() -> RecoveryStart {
        RecoveryStart {
            pulse: 300e-6,
            ib: 40e-6,
            xk: 0.7,
            tail: 600e-6,
            rf: 5e3,
            r1: 5e3,
            v_rest: 0.75,
            v_low: 0.15,
            c_input: 10.5e-12,
            c_internal: 1e-12,
            c_output: 1e-12,
            gate_pole: 100e6,
            bandwidth: 50e6,
        }
    }

    // By hand: cut-off 40 u 1.7/0.6 = 113.3 uA; Rf and R1 carry 0.6 V/5 k = 120 uA, so each
    // clamp takes 180 uA; at 0.9 V and 1.2 V the inputs stand 0.30 V and x 0.60 V off rest
    #[test]
    fn recovery_terms_at_a_hand_point() {
        let t = recovery_estimate(&recovery_start(), 0.9, 1.2).unwrap();
        let close = |a: f64, b: f64| (a / b - 1.0).abs() < 1e-3;
        assert!(close(t.cutoff, 113.33e-6) && close(t.clamp_rf_current, 180e-6) && close(t.clamp_r1_current, 180e-6), "{t:?}");
        assert!(close(t.input_step, 0.30) && close(t.x_step, 0.60) && close(t.output_step, 0.60), "{t:?}");
        assert!(close(t.starved, 15e-9), "{t:?}");
        assert!(close(t.inputs, 10.5e-12 * 0.30 / 233.33e-6), "{t:?}");
        assert!(close(t.internal, 2e-9), "{t:?}");
        assert!(close(t.current_loop, 10f64.ln() / (2.0 * PI * 100e6 * 0.3)), "{t:?}");
        assert!(close(t.closed_loop, 10f64.ln() / (2.0 * PI * 50e6)), "{t:?}");
        assert_eq!(t.total, t.starved);
    }

    #[test]
    fn the_slowest_term_is_the_estimate_in_either_order() {
        // the inputs' term past the starved output's, then the other way round
        let slow_inputs = recovery_estimate(&RecoveryStart { c_input: 30e-12, ..recovery_start() }, 0.9, 1.2).unwrap();
        assert!(slow_inputs.inputs > slow_inputs.starved && slow_inputs.total == slow_inputs.inputs, "{slow_inputs:?}");
        let slow_output = recovery_estimate(&RecoveryStart { c_input: 3e-12, c_output: 2e-12, ..recovery_start() }, 0.9, 1.2).unwrap();
        assert!(slow_output.starved > slow_output.inputs && slow_output.total == slow_output.starved, "{slow_output:?}");
    }

    #[test]
    fn small_pulses_leave_the_clamps_and_the_starved_output_out() {
        // 100 uA stays below the cut-off, and Rf carries all of it
        let t = recovery_estimate(&RecoveryStart { pulse: 100e-6, ..recovery_start() }, 0.9, 1.2).unwrap();
        assert_eq!((t.clamp_rf_current, t.input_step, t.starved, t.inputs), (0.0, 0.0, 0.0, 0.0), "{t:?}");
        // just past the cut-off the starved output counts
        let past = recovery_estimate(&RecoveryStart { pulse: 113.4e-6, ..recovery_start() }, 0.9, 1.2).unwrap();
        assert!(past.starved > 0.0, "{past:?}");
    }

    #[test]
    fn recovery_estimate_refuses_bad_inputs() {
        for bad in [RecoveryStart { bandwidth: 0.0, ..recovery_start() }, RecoveryStart { xk: 1.0, ..recovery_start() }, RecoveryStart { c_input: f64::NAN, ..recovery_start() }, RecoveryStart { ib: -1e-6, ..recovery_start() }] {
            assert!(recovery_estimate(&bad, 0.9, 1.2).is_err(), "{bad:?}");
        }
        assert!(recovery_estimate(&recovery_start(), f64::NAN, 1.2).is_err());
    }

    use super::*;

    fn near(value: f64, reference: f64, tolerance: f64) -> bool {
        (value - reference).abs() <= tolerance * reference.abs()
    }

    const IB: Current = Current(40e-6);

    #[test]
    fn quiescent_current_at_the_thesis_numbers() {
        // 40 uA/(1 - 0.7) = 133.3 uA, of which 93.3 uA comes from M10
        let drive = quiescent_drive_current(IB, 0.1, 7.0).unwrap();
        assert!(near(drive.0, 133.333e-6, 1e-5), "{drive}");
        assert!(near(drive.0 - IB.0, 93.333e-6, 1e-5));
        assert!(near(0.7 * drive.0, 93.333e-6, 1e-5));
    }

    #[test]
    fn loop_gain_of_one_is_refused() {
        let message = quiescent_drive_current(IB, 0.1, 10.0).unwrap_err().to_string();
        assert!(message.contains("XK = 1 (X = 0.1, K = 10)"), "{message}");
        assert!(starved_cutoff(IB, 0.1, 10.0).is_err());
    }

    #[test]
    fn negative_ratios_are_refused() {
        // XK = 0.7 would pass the loop check
        let message = quiescent_drive_current(IB, -0.1, -7.0).unwrap_err().to_string();
        assert!(message.contains("X = -0.1") && message.contains("K = -7"), "{message}");
    }

    #[test]
    fn sensing_ratio_of_one_or_more_is_refused() {
        // XK = 0.6, but M9 would carry more than M7
        let message = quiescent_drive_current(IB, 1.2, 0.5).unwrap_err().to_string();
        assert!(message.contains("X = 1.2") && message.contains("K = 0.5"), "{message}");
    }

    #[test]
    fn zero_and_undefined_ratios_are_refused() {
        let message = quiescent_drive_current(IB, 0.0, 7.0).unwrap_err().to_string();
        assert!(message.contains("X = 0 (K = 7)"), "{message}");
        let message = quiescent_drive_current(IB, 0.1, 0.0).unwrap_err().to_string();
        assert!(message.contains("K = 0 (X = 0.1)"), "{message}");
        assert!(quiescent_drive_current(IB, 0.0, 0.0).is_err());
        assert!(quiescent_drive_current(IB, f64::NAN, 7.0).is_err());
        assert!(quiescent_drive_current(IB, 0.1, f64::INFINITY).is_err());
    }

    #[test]
    fn just_below_the_limit_is_accepted() {
        // XK = 0.999 gives 40 uA/0.001 = 40 mA
        let drive = quiescent_drive_current(IB, 0.1, 9.99).unwrap();
        assert!(near(drive.0, 40e-3, 1e-6), "{drive}");
    }

    #[test]
    fn quiescent_current_with_errors() {
        // (40 + 2) uA/(1 - 0.1 × 7.5) = 168 uA
        let drive = quiescent_drive_current_with_errors(IB, Current(2e-6), 0.1, 7.5).unwrap();
        assert!(near(drive.0, 168e-6, 1e-9), "{drive}");
        let message = quiescent_drive_current_with_errors(IB, Current(2e-6), 0.105, 10.0).unwrap_err().to_string();
        assert!(message.contains("X'K' = 1.05 (X' = 0.105, K' = 10)"), "{message}");
        assert!(quiescent_drive_current_with_errors(IB, Current(0.0), 0.0, 7.0).is_err());
    }

    #[test]
    fn cutoff_and_traditional_limit() {
        // 40 uA × 1.7/(2 × 0.3) = 113.3 uA against 40 uA/2 = 20 uA
        assert!(near(starved_cutoff(IB, 0.1, 7.0).unwrap().0, 113.333e-6, 1e-5));
        assert!(near(traditional_limit(IB).0, 20e-6, 1e-12));
    }

    #[test]
    fn effective_transconductance_follows_5_15() {
        // 3 mS + 2 mS × 0.5/1 = 4 mS, and with g_m8, g_m9 swapped 3 mS + 2 mS × 1/0.5 = 7 mS
        let (gm7, gm10) = (Conductance(3e-3), Conductance(2e-3));
        let (small, large) = (Conductance(0.5e-3), Conductance(1e-3));
        assert!(near(effective_transconductance(gm7, large, small, gm10).0, 4e-3, 1e-12));
        assert!(near(effective_transconductance(gm7, small, large, gm10).0, 7e-3, 1e-12));
    }

    const R1: Resistance = Resistance(5e3);
    const GM1: Conductance = Conductance(3.2e-3);
    const GM: Conductance = Conductance(2e-3);
    const OPEN: Resistance = Resistance(f64::INFINITY);

    /// Equation 2.3 as printed.
    fn equation_2_3(gm1: Conductance, r1: Resistance, gm2: Conductance, ci: Capacitance, co: Capacitance, cf: Capacitance, s: Complex) -> Complex {
        let product = ci.0 * co.0;
        let numerator = s * cf.0 + Complex::real(1.0 / r1.0 - gm2.0);
        let denominator = s * s + s * (gm2.0 * cf.0 / product) + Complex::real(gm2.0 / (product * r1.0));
        -(numerator / denominator) * (gm1.0 / product)
    }

    #[test]
    fn derived_gain_matches_2_3_at_dc() {
        // With R_o open both reduce to g_m1 R1 (G_m R1 - 1)/(G_m R1) = 16 × 9/10 = 14.4
        let gain = voltage_gain(GM1, R1, GM, OPEN, OPEN);
        let printed = equation_2_3(GM1, R1, GM, Capacitance(1e-12), Capacitance(1e-12), Capacitance(0.1e-12), Complex::real(0.0));
        assert!(near(gain, 14.4, 1e-12), "{gain}");
        assert!(near(printed.re, gain, 1e-12) && printed.im == 0.0, "{printed:?}");
    }

    #[test]
    fn derived_gain_matches_the_internal_stage_at_dc() {
        let (ro1, ro2) = (Resistance(40e3), Resistance(25e3));
        let stage = InternalStage { gm1: GM1, r1: R1, gm: GM, ro1, ro2, ci: Capacitance(1e-12), co: Capacitance(0.5e-12), cf: Capacitance(0.1e-12) };
        let dc = stage.transfer(Complex::real(0.0));
        let gain = voltage_gain(GM1, R1, GM, ro1, ro2);
        assert!(near(-dc.re, gain, 1e-12) && dc.im == 0.0, "{dc:?} against {gain}");
        assert!(gain < GM1.0 * R1.0);
    }

    #[test]
    fn printed_form_reads_higher() {
        // R_o = 8.5 R1 gives P = (8.5/9.5)² R1² = 0.80 R1², and with G_m R1 = 10 the loop term is
        // 9 × 0.80 = 7.2 R1², so the printed form is higher by (7.2 + 1)/(7.2 - 1) - 1 = 32%.
        // The 10 to 30% band needs the loop term above about 7.7 R1².
        let ro = Resistance(8.5 * R1.0);
        let derived = voltage_gain(GM1, R1, GM, ro, ro);
        let printed = voltage_gain_as_printed(GM1, R1, GM, ro, ro);
        let term = 9.0 * (8.5f64 / 9.5).powi(2);
        assert!(near(printed / derived - 1.0, 2.0 / (term - 1.0), 1e-9), "{printed} against {derived}");
        assert!(printed / derived > 1.30 && printed / derived < 1.33);

        // G_m R1 = 12 and R_o = 10 R1 give a loop term of 11 × 0.826 = 9.1 R1² and 25%
        let ro = Resistance(10.0 * R1.0);
        let gm = Conductance(2.4e-3);
        let excess = voltage_gain_as_printed(GM1, R1, gm, ro, ro) / voltage_gain(GM1, R1, gm, ro, ro) - 1.0;
        assert!(excess > 0.1 && excess < 0.3, "{excess}");
    }

    #[test]
    fn internal_stage_follows_2_3_with_open_outputs() {
        // Equation 2.3 drops C_f (C_i + C_o) from s² and (C_i + C_o)/R1 from s, so it holds when
        // C_f << C_i, C_o and G_m R1 C_f >> C_i + C_o. Here 2 C_f/C = 0.6% and 2 C/(G_m R1 C_f) = 0.7%.
        // The printed 2.3 has the opposite overall sign, so we compare with its negative.
        let (gm1, r1, gm) = (Conductance(1e-3), Resistance(1e6), Conductance(0.1));
        let (ci, co, cf) = (Capacitance(1e-12), Capacitance(1e-12), Capacitance(3e-15));
        let stage = InternalStage { gm1, r1, gm, ro1: OPEN, ro2: OPEN, ci, co, cf };
        let (pole, q) = second_pole(gm, ci, co, cf, r1);
        assert!(near(q, 1.054, 1e-3), "{q}");
        for ratio in [0.01, 0.1, 0.5, 1.0, 2.0, 10.0] {
            let s = Complex::at(Frequency(ratio * pole.0));
            let exact = stage.transfer(s);
            let printed = -equation_2_3(gm1, r1, gm, ci, co, cf, s);
            assert!((exact - printed).abs() <= 0.015 * printed.abs(), "at {ratio} f_o: {exact:?} against {printed:?}");
        }
        let dc = stage.transfer(Complex::real(0.0));
        assert!(near(-dc.re, equation_2_3(gm1, r1, gm, ci, co, cf, Complex::real(0.0)).re, 1e-12));
    }

    #[test]
    fn unity_gain_frequency_and_second_pole_at_hand_numbers() {
        // 16/(2π × 5.3 kohm × 11 pF) = 43.7 MHz
        let ft = unity_gain_frequency(16.0, Resistance(5.3e3), Capacitance(11e-12));
        assert!(near(ft.0, 43.68e6, 1e-3), "{ft}");

        // sqrt(4 mS/(1 pF × 0.6 pF × 5 kohm)) = 1.155e9 rad/s = 183.8 MHz,
        // Q = sqrt(0.6e-24/(4 mS × 5 kohm))/0.1 pF = 1.732
        let (pole, q) = second_pole(Conductance(4e-3), Capacitance(1e-12), Capacitance(0.6e-12), Capacitance(0.1e-12), R1);
        assert!(near(pole.0, 183.78e6, 1e-3), "{pole}");
        assert!(near(q, 3f64.sqrt(), 1e-9), "{q}");

        // (4 mS - 0.2 mS)/(2π × 0.1 pF) = 6.05 GHz
        let zero = right_half_plane_zero(Conductance(4e-3), R1, Capacitance(0.1e-12));
        assert!(near(zero.0, 6.048e9, 1e-3), "{zero}");
    }

    #[test]
    fn current_loop_timing() {
        // 1 mS/(2π × 8 pF) = 19.9 MHz. At 20 MHz and X'K' = 0.7, 1/(2π × 20 MHz × 0.3) = 26.5 ns,
        // and ln 10 = 2.30 of them is 61.1 ns
        assert!(near(gate_pole(Conductance(1e-3), Capacitance(8e-12)).0, 19.89e6, 1e-3));
        let tau = current_loop_time_constant(Frequency(20e6), 0.7).unwrap();
        assert!(near(tau, 26.53e-9, 1e-3), "{tau}");
        let settling = current_loop_settling(Frequency(20e6), 0.7, 0.1).unwrap();
        assert!(near(settling, 61.08e-9, 1e-3), "{settling}");
        assert!(current_loop_time_constant(Frequency(20e6), 1.0).unwrap_err().to_string().contains("X'K' = 1"));
        assert!(current_loop_settling(Frequency(20e6), 0.7, 1.5).is_err());
    }

    #[test]
    fn current_loop_peak_with_real_poles_is_at_the_bottom() {
        let (peak, at) = current_loop_gain_peak(0.7, Frequency(60e6), Frequency(100e6));
        assert!(near(peak, 0.7, 1e-6), "{peak}");
        assert_eq!(at, Frequency(1e3));
    }

    /// A = 16, Rf = 5.3 kohm and C = 11 pF, so f_t = 43.68 MHz.
    fn hand_loop(ratio: f64, q: f64) -> Loop {
        let ft = unity_gain_frequency(16.0, Resistance(5.3e3), Capacitance(11e-12));
        Loop { a: 16.0, rf: Resistance(5.3e3), c: Capacitance(11e-12), second_pole: Frequency(ratio * ft.0), q, zero: None }
    }

    #[test]
    fn single_pole_loop() {
        // With the pair far away |T| = 1 at sqrt(A² - 1)/(2π Rf C) = 43.60 MHz, where the pole leaves
        // 180 - atan(sqrt(255)) = 93.6 degrees. The closed loop has its pole at (1 + A)/(2π Rf C) = 46.41 MHz.
        let single = hand_loop(1000.0, 0.5);
        let crossover = single.crossover().unwrap();
        assert!(near(crossover.0, 43.60e6, 2e-3), "{crossover}");
        let margin = single.phase_margin().unwrap();
        assert!((margin - 93.5).abs() < 0.3, "{margin}");
        let bandwidth = single.bandwidth().unwrap();
        assert!(near(bandwidth.0, 46.41e6, 3e-3), "{bandwidth}");
        assert!(near(bandwidth.0, crossover.0, 0.07));
        assert!(single.peaking_db() < 0.01);
        assert!(near(single.transimpedance().0, 5.3e3 * 16.0 / 17.0, 1e-12));
    }

    #[test]
    fn second_pole_at_three_times_ft() {
        // At f_t the dominant pole takes atan(16) = 86.4 degrees and the pair, at f/f_o = 1/3,
        // atan2(0.333/0.7, 1 - 0.111) = 28.2 degrees, so the margin is about 180 - 86.4 - 28.2 = 65.4.
        // |T| is 0.8% lower there, which moves the crossover slightly down and the margin slightly up.
        let margin = hand_loop(3.0, 0.7).phase_margin().unwrap();
        assert!((margin - 65.6).abs() < 1.0, "{margin}");
    }

    #[test]
    fn nearer_second_pole_leaves_less_margin() {
        // About 50 degrees at 2 f_t (the pair takes atan2(0.714, 0.75) = 43.6) against 65 at 3 f_t
        let near_pair = hand_loop(2.0, 0.7).phase_margin().unwrap();
        let far_pair = hand_loop(3.0, 0.7).phase_margin().unwrap();
        assert!(near_pair < far_pair, "{near_pair} against {far_pair}");
        assert!(far_pair > near_pair + 10.0, "{far_pair} against {near_pair}");
    }

    #[test]
    fn right_half_plane_zero_costs_margin() {
        // A zero at 10 f_t takes a further atan(0.1) = 5.7 degrees
        let plain = hand_loop(3.0, 0.7);
        let with_zero = Loop { zero: Some(Frequency(10.0 * 43.68e6)), ..plain };
        let loss = plain.phase_margin().unwrap() - with_zero.phase_margin().unwrap();
        assert!((loss - 5.7).abs() < 0.5, "{loss}");
    }

    #[test]
    fn bandwidth_with_peaking_is_the_first_crossing() {
        // The pair at 2 f_t with Q = 0.7 leaves 52 degrees and 2.2 dB of peaking near 54 MHz
        let peaking = hand_loop(2.0, 0.7);
        assert!(peaking.peaking_db() > 1.5 && peaking.peaking_db() < 3.0, "{}", peaking.peaking_db());
        let bandwidth = peaking.bandwidth().unwrap();
        assert!((peaking.closed_loop(bandwidth.0) - 0.5f64.sqrt()).abs() < 1e-6);
        let below = sweep(1e3).take_while(|f| *f < bandwidth.0);
        assert!(below.into_iter().all(|f| peaking.closed_loop(f) > 0.5f64.sqrt()));
        assert!(peaking.closed_loop(bandwidth.0 * 0.7) > 1.0, "the peak lies below the -3 dB point");
    }

    #[test]
    fn no_crossover_below_unity_gain() {
        let weak = Loop { a: 0.5, ..hand_loop(3.0, 0.7) };
        assert!(weak.crossover().unwrap_err().to_string().contains("A = 0.5"));
        assert!(weak.phase_margin().is_err());
    }

    #[test]
    fn complex_arithmetic() {
        let (a, b) = (Complex::new(1.0, 2.0), Complex::new(3.0, -1.0));
        assert_eq!(a * b, Complex::new(5.0, 5.0));
        let back = (a * b) / b;
        assert!((back - a).abs() < 1e-15);
        assert!(near(Complex::new(3.0, 4.0).abs(), 5.0, 1e-15));
        assert!(near(Complex::new(0.0, 1.0).arg(), PI / 2.0, 1e-15));
    }

    fn stage(boost: f64) -> Stage {
        // the default design at tt, from its sizing report
        Stage { gx: 1.0 / 36.9e3, go: 1.0 / 50.1e3, g1: 1.0 / 5.42e3, ci: 622e-15, co: 588e-15, cf: 251e-15, gm7: 1.6e-3, boost, gate_pole: Frequency(309e6) }
    }

    #[test]
    fn stage_loop_without_boost_is_the_pole_pair_and_zero() {
        let st = stage(0.0);
        let a2 = st.ci * st.co + st.cf * (st.ci + st.co);
        let a1 = st.gx * st.co + st.go * st.ci + st.g1 * (st.ci + st.co) + st.cf * (st.gx + st.go + st.gm7);
        let a0 = st.gx * st.go + st.g1 * (st.gx + st.go + st.gm7);
        let pair = Loop {
            a: 11.97,
            rf: Resistance(5.42e3),
            c: Capacitance(10.5e-12),
            second_pole: Frequency((a0 / a2).sqrt() / (2.0 * PI)),
            q: (a0 * a2).sqrt() / a1,
            zero: Some(right_half_plane_zero(Conductance(st.gm7), Resistance(1.0 / st.g1), Capacitance(st.cf))),
        };
        let full = StageLoop { a: 11.97, rf: Resistance(5.42e3), c: Capacitance(10.5e-12), stage: st };
        let (expected, got) = (pair.phase_margin().unwrap(), full.phase_margin().unwrap());
        assert!((expected - got).abs() < 0.05, "{expected} against {got}");
        assert!((full.gain(1e3).abs() - 11.97).abs() < 1e-3);
    }

    // The boost of equation 5.15 raises the second pole, so the margin grows; at the
    // default design's numbers a separate numerical solution of the same equations gave
    // 66.18 deg without it and 71.37 deg with it
    #[test]
    fn stage_loop_with_boost() {
        let loop_at = |boost| StageLoop { a: 11.97, rf: Resistance(5.42e3), c: Capacitance(10.5e-12), stage: stage(boost) }.phase_margin().unwrap();
        let (plain, boosted) = (loop_at(0.0), loop_at(1.12e-3));
        assert!((plain - 66.18).abs() < 0.1, "{plain}");
        assert!((boosted - 71.37).abs() < 0.1, "{boosted}");
        let weak = StageLoop { a: 0.9, rf: Resistance(5.42e3), c: Capacitance(10.5e-12), stage: stage(0.0) };
        assert!(weak.phase_margin().is_err());
    }
}
