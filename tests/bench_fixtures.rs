//! The bench decks run on fixtures of ideal elements, whose figures are worked out by hand.

use std::f64::consts::PI;
use std::fmt::Write as _;
use std::fs;
use std::path::PathBuf;

use tilesizer::netlist;
use tilesizer::pdk;
use tilesizer::spice::{self, Ngspice};

const FIXTURES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/bench");

// Limits of the specification
const ZT_TARGET: f64 = 5e3;
const BW_MIN_MHZ: f64 = 25.0;
const PM_MIN_DEG: f64 = 55.0;
const IDD_MAX_MA: f64 = 1.6;
const VOD_MAX_MV: f64 = 15.0;
const RECOVERY_MAX_NS: f64 = 40.0;
const IREF_RATIO_MIN: f64 = 0.95;
const IREF_RATIO_MAX: f64 = 1.05;
const NOISE_MAX_PA: f64 = 5.0;

// Settings of the benches
const CPD: f64 = 5e-12;
const CLOAD: f64 = 0.5e-12;
const ZT_AT: f64 = 100e3;
const IPULSE: f64 = 300e-6;
const FALL: f64 = 100.5e-9;
const STOP: f64 = 500e-9;
const IREF_READ: f64 = 20e-6;
const ZERO_STATE: f64 = 0.01;

// Tolerances against the hand values
const ZT_TOLERANCE: f64 = 1e-4;
const BW_TOLERANCE: f64 = 1e-3;
const PM_TOLERANCE_DEG: f64 = 0.1;
const FU_TOLERANCE: f64 = 5e-3;
const IDD_TOLERANCE: f64 = 1e-4;
const VOD_TOLERANCE_MV: f64 = 1e-3;
const RECOVERY_TOLERANCE_NS: f64 = 0.05;
const IREF_TOLERANCE: f64 = 1e-4;
const NOISE_TOLERANCE: f64 = 1e-3;

/// A far pole, for a fixture of one pole
const FAR: f64 = 1e12;

/// A bench run on a fixture: the log, and the error of run_bench where it gave one
struct Run {
    case: String,
    log: String,
    error: Option<String>,
}

impl Run {
    /// Every value printed under `name` by a run that must be clean
    fn values(&self, name: &str) -> Vec<f64> {
        if let Some(error) = &self.error {
            panic!("{}: {error}", self.case);
        }
        spice::printed_all(&self.log, name).unwrap_or_else(|e| panic!("{}: {e}", self.case))
    }

    fn value(&self, name: &str) -> f64 {
        match self.values(name)[..] {
            [value] => value,
            ref other => panic!("{}: {name} printed {} times", self.case, other.len()),
        }
    }

    /// The numbers that a broken run printed under `name` and that meet the limit. A line
    /// with the name and no number counts as no figure.
    fn passing(&self, name: &str, passes: impl Fn(f64) -> bool) -> Vec<f64> {
        let numbers: Vec<f64> = self
            .log
            .lines()
            .filter_map(|line| {
                let (head, rest) = line.split_once('=')?;
                if head.trim() != name {
                    return None;
                }
                rest.trim().parse::<f64>().ok()
            })
            .collect();
        println!("{}: {name} printed {numbers:?}, run_bench {}", self.case, self.error.as_deref().unwrap_or("passed"));
        numbers.into_iter().filter(|&value| passes(value)).collect()
    }

    /// Lines of the log that tell of a failed measure or an error
    fn complaints(&self) -> Vec<&str> {
        self.log
            .lines()
            .map(str::trim)
            .filter(|line| line.contains("failed!") || line.starts_with("Error") || line.starts_with("doAnalyses"))
            .collect()
    }
}

/// Renders `bench` with the default design values and runs it at tt on the fixtures, with
/// `params` set above them, in a folder of the case's own
fn run(case: &str, bench: &str, fixtures: &[&str], params: &[(&str, f64)]) -> Run {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("bench_fixtures").join(case);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();

    let (_, template) = netlist::BENCHES.iter().find(|(name, _)| *name == bench).expect("a bench of that name");
    let values = netlist::bench_values(CPD, CLOAD, ZT_TARGET);
    let deck = dir.join(format!("{bench}.sp"));
    fs::write(&deck, netlist::render(bench, template, &values, &format!("fixture {case}")).unwrap()).unwrap();

    let mut text = format!("* {case}: {}\n", fixtures.join(", "));
    for (name, value) in params {
        writeln!(text, ".param {name}={value:e}").unwrap();
    }
    for fixture in fixtures {
        writeln!(text, ".include {FIXTURES}/{fixture}").unwrap();
    }
    let netlist = dir.join("fixture.spice");
    fs::write(&netlist, text).unwrap();

    let folder = dir.join("run");
    let tt = pdk::corner("tt").unwrap();
    match spice::run_bench(&Ngspice::new().unwrap(), &folder, &deck, &netlist, &tt) {
        Ok(log) => Run { case: case.to_string(), log, error: None },
        Err(e) => {
            let log = fs::read_to_string(folder.join(spice::LOG)).unwrap_or_default();
            Run { case: case.to_string(), log, error: Some(format!("{e:#}")) }
        }
    }
}

fn close(value: f64, hand: f64, relative: f64) -> bool {
    (value / hand - 1.0).abs() <= relative
}

/// The positive root x of (1 + x/a^2)(1 + x/b^2) = k, in the form that keeps its digits
/// when b is far above a
fn two_pole_root(a: f64, b: f64, k: f64) -> f64 {
    let (p, q, r) = (1.0 / (a * a * b * b), 1.0 / (a * a) + 1.0 / (b * b), 1.0 - k);
    -2.0 * r / (q + (q * q - 4.0 * p * r).sqrt())
}

/// Gain of two real poles at `f`, over its value at DC
fn two_pole_gain(p1: f64, p2: f64, f: f64) -> f64 {
    1.0 / ((1.0 + (f / p1).powi(2)) * (1.0 + (f / p2).powi(2))).sqrt()
}

/// Where two real poles bring the gain 3 dB under its value at ZT_AT, as the ac bench
/// reads the bandwidth (3 dB, not 10 log 2)
fn two_pole_bandwidth(p1: f64, p2: f64) -> f64 {
    let k = 10f64.powf(0.3) / two_pole_gain(p1, p2, ZT_AT).powi(2);
    two_pole_root(p1, p2, k).sqrt()
}

// Trim search

/// The trim fixture's mean Z_T at a code
fn trim_zt(base: f64, step: f64, code: u32) -> f64 {
    base + step * code as f64
}

/// Pole of the trim fixture
const TRIM_POLE: f64 = 30e6;

fn trim_params(base: f64, step: f64, skew: f64) -> Vec<(&'static str, f64)> {
    vec![("zt_base", base), ("zt_step", step), ("skew", skew)]
}

#[test]
fn trim_search_keeps_the_nearest_code() {
    // name, zt_base, zt_step, skew, code that must be kept
    let cases = [
        // 4540, 5020, 5500 ohm at codes 1, 2, 3
        ("trim_rising", 4060.0, 480.0, 0.1, 2),
        // 5530, 5050, 4570 ohm at codes 4, 5, 6
        ("trim_falling", 7450.0, -480.0, -0.1, 5),
        // 4860 ohm at code 3 against 5160 at code 4, the lower code nearer
        ("trim_rising_lower", 3960.0, 300.0, 0.1, 3),
        // 4840 ohm at code 3 against 5140 at code 4, the higher code nearer
        ("trim_rising_higher", 3940.0, 300.0, 0.1, 4),
        // 5140 ohm at code 4 against 4840 at code 5, the lower code nearer
        ("trim_falling_lower", 6340.0, -300.0, -0.1, 4),
        // 5160 ohm at code 4 against 4860 at code 5, the higher code nearer
        ("trim_falling_higher", 6360.0, -300.0, -0.1, 5),
    ];
    for (case, base, step, skew, code) in cases {
        let run = run(case, "ac", &["trim.spice"], &trim_params(base, step, skew));
        let printed = run.value("trim_code");
        println!("{case}: hand code {code}, printed {printed}");
        assert_eq!(printed, code as f64, "{case}");

        // the ac sweep after the search must see the kept code on each output
        let zt = trim_zt(base, step, code) * two_pole_gain(TRIM_POLE, FAR, ZT_AT);
        let hand = [zt * (1.0 + skew) / 1e3, zt * (1.0 - skew) / 1e3];
        let printed = run.values("zt_kohm");
        println!("{case}: hand zt_kohm {hand:?}, printed {printed:?}");
        assert_eq!(printed.len(), 2, "{case}");
        for (value, hand) in printed.iter().zip(hand) {
            assert!(close(*value, hand, ZT_TOLERANCE), "{case}: zt_kohm {value} against {hand}");
        }
    }
}

#[test]
fn trim_code_holds_through_the_supply_ramp() {
    // the fixture's rest offset is 1 mV a code, and the dc bench resets after the search
    let run = run("trim_dc", "dc", &["trim.spice"], &trim_params(7450.0, -480.0, -0.1));
    let (code, vod) = (run.value("trim_code"), run.value("vod_mv"));
    println!("trim_dc: hand code 5 and vod_mv 5, printed code {code} and vod_mv {vod}");
    assert_eq!(code, 5.0);
    assert!((vod - 5.0).abs() <= VOD_TOLERANCE_MV, "vod_mv {vod}");
}

// ac

#[test]
fn ac_reads_transimpedance_and_bandwidth() {
    // name, Z_T of outp and outn, the two poles
    let cases = [
        ("ac_one_pole_below", 5100.0, 4900.0, 24.8e6, FAR),
        ("ac_one_pole_above", 5100.0, 4900.0, 25.3e6, FAR),
        ("ac_two_poles", 4700.0, 5300.0, 40e6, 60e6),
    ];
    for (case, zt_p, zt_n, pole1, pole2) in cases {
        let params = [("zt_p", zt_p), ("zt_n", zt_n), ("pole1", pole1), ("pole2", pole2)];
        let run = run(case, "ac", &["ac.spice"], &params);

        let gain = two_pole_gain(pole1, pole2, ZT_AT);
        let hand = [zt_p * gain / 1e3, zt_n * gain / 1e3];
        let printed = run.values("zt_kohm");
        println!("{case}: hand zt_kohm {hand:?}, printed {printed:?}");
        assert_eq!(printed.len(), 2, "{case}");
        for (value, hand) in printed.iter().zip(hand) {
            assert!(close(*value, hand, ZT_TOLERANCE), "{case}: zt_kohm {value} against {hand}");
        }

        let hand = two_pole_bandwidth(pole1, pole2) / 1e6;
        let printed = run.value("bw_mhz");
        println!("{case}: hand bw_mhz {hand:.4}, printed {printed:.4}");
        assert!(close(printed, hand, BW_TOLERANCE), "{case}: bw_mhz {printed} against {hand}");
        assert_eq!(printed >= BW_MIN_MHZ, hand >= BW_MIN_MHZ, "{case}: bw_mhz {printed} on the wrong side of {BW_MIN_MHZ}");
    }
}

#[test]
fn ac_without_a_3db_point_prints_no_bandwidth() {
    let params = [("zt_p", 5e3), ("zt_n", 5e3), ("pole1", FAR), ("pole2", FAR)];
    let run = run("ac_flat", "ac", &["ac.spice"], &params);
    println!("ac_flat: {:?}", run.complaints());
    assert!(run.passing("bw_mhz", |bw| bw >= BW_MIN_MHZ).is_empty());
}

// loop

/// The loop fixture, two transconductance stages and the feedback divider
struct Loop {
    gm1: f64,
    r1: f64,
    c1: f64,
    gm2: f64,
    r2: f64,
    c2: f64,
    rfb: f64,
    rx: f64,
}

impl Loop {
    fn params(&self) -> Vec<(&'static str, f64)> {
        vec![
            ("gm1", self.gm1),
            ("r1", self.r1),
            ("c1", self.c1),
            ("gm2", self.gm2),
            ("r2", self.r2),
            ("c2", self.c2),
            ("rfb", self.rfb),
            ("rx", self.rx),
        ]
    }

    /// Unity-gain frequency (Hz) and phase margin (deg) with `cload` on each output
    fn margin(&self, cload: f64) -> (f64, f64) {
        let r2 = 1.0 / (1.0 / self.r2 + 1.0 / (self.rfb + self.rx));
        let t0 = self.gm1 * self.r1 * self.gm2 * r2 * self.rx / (self.rfb + self.rx);
        let f1 = 1.0 / (2.0 * PI * self.r1 * self.c1);
        let f2 = 1.0 / (2.0 * PI * r2 * (self.c2 + cload));
        let fu = two_pole_root(f1, f2, t0 * t0).sqrt();
        (fu, 180.0 - (fu / f1).atan().to_degrees() - (fu / f2).atan().to_degrees())
    }
}

/// T0 of 100 with its first pole at 100 kHz, and the second set by c2 and the load
fn stages_with(c2: f64) -> Loop {
    Loop { gm1: 2e-3, r1: 100e3, c1: 15.9e-12, gm2: 1e-3, r2: 10e3, c2, rfb: 9e3, rx: 1e3 }
}

#[test]
fn loop_reads_the_phase_margin() {
    for (case, c2) in [("loop_under", 2.4e-12), ("loop_over", 2.2e-12)] {
        let stages = stages_with(c2);
        let run = run(case, "loop", &["loop.spice"], &stages.params());
        for (load, cload) in [(1, CLOAD), (0, 0.0)] {
            let (fu, pm) = stages.margin(cload);
            let printed_pm = run.value(&format!("pm_deg_load{load}"));
            let printed_fu = run.value(&format!("fu_mhz_load{load}"));
            println!("{case}: load{load} hand pm {pm:.3} deg at {:.4} MHz, printed {printed_pm:.3} deg at {printed_fu:.4} MHz", fu / 1e6);
            assert!((printed_pm - pm).abs() <= PM_TOLERANCE_DEG, "{case}: pm_deg_load{load} {printed_pm} against {pm}");
            assert!(close(printed_fu, fu / 1e6, FU_TOLERANCE), "{case}: fu_mhz_load{load} {printed_fu} against {}", fu / 1e6);
            assert_eq!(printed_pm >= PM_MIN_DEG, pm >= PM_MIN_DEG, "{case}: pm_deg_load{load} {printed_pm} on the wrong side of {PM_MIN_DEG}");
        }
        let (_, pm) = stages.margin(CLOAD);
        assert_eq!(pm >= PM_MIN_DEG, case == "loop_over", "{case}: hand margin {pm}");
    }
}

#[test]
fn loop_without_a_unity_crossing_prints_no_margin() {
    // a gain of 100 with no pole in the sweep, and a gain of 0.1
    let flat = Loop { c1: 1e-20, ..stages_with(1e-20) };
    let weak = Loop { gm1: 2e-6, ..stages_with(2.4e-12) };
    for (case, stages) in [("loop_flat", flat), ("loop_weak", weak)] {
        let run = run(case, "loop", &["loop.spice"], &stages.params());
        println!("{case}: {:?}", run.complaints());
        for name in ["pm_deg", "pm_deg_load1", "pm_deg_load0"] {
            assert!(run.passing(name, |pm| pm >= PM_MIN_DEG).is_empty(), "{case}: {name}");
        }
    }
}

// dc

#[test]
fn dc_reads_supply_current_and_offset() {
    // name, resistor across the supply, offset of outp over outn
    for (case, rsupply, vos) in [("dc_positive", 2.2e3, 7.5e-3), ("dc_negative", 2e3, -12e-3)] {
        let run = run(case, "dc", &["dc.spice"], &[("rsupply", rsupply), ("vos", vos)]);
        let (idd, vod) = (run.value("idd_ma"), run.value("vod_mv"));
        let hand_idd = pdk::corner("tt").unwrap().vdd / rsupply * 1e3;
        println!("{case}: hand idd_ma {hand_idd:.4} and vod_mv {:.3}, printed {idd:.4} and {vod:.3}", vos * 1e3);
        assert!(close(idd, hand_idd, IDD_TOLERANCE), "{case}: idd_ma {idd} against {hand_idd}");
        assert!((vod - vos * 1e3).abs() <= VOD_TOLERANCE_MV, "{case}: vod_mv {vod} against {}", vos * 1e3);
    }
}

#[test]
fn dc_stopped_early_prints_no_passing_figure() {
    let run = run("dc_stopped", "dc", &["dc.spice", "stop.spice"], &[("rsupply", 1.65e3), ("vos", 20e-3), ("t_stop", 3e-6)]);
    println!("dc_stopped: {:?}", run.complaints());
    assert!(run.error.is_some(), "run_bench passed a transient that stopped at 3 us");
    assert!(run.passing("idd_ma", |idd| idd <= IDD_MAX_MA).is_empty(), "idd_ma passes, the fixture draws 2 mA");
    assert!(run.passing("vod_mv", |vod| vod.abs() <= VOD_MAX_MV).is_empty(), "vod_mv passes, the fixture has 20 mV");
}

// tran

/// The tran fixture's rest voltage, swing over the photocurrent and lag, for one output
#[derive(Clone, Copy)]
struct Output {
    vq: f64,
    k: f64,
    tau: f64,
}

impl Output {
    /// Recovery in ns, from FALL to where the output comes back inside 10% of vq. The lag
    /// filters the pulse's two ramps, and after the falling edge ends at 101 ns the swing
    /// decays as exp(-t/tau).
    fn recovery(&self) -> f64 {
        let ramp = |t: f64| if t <= 0.0 { 0.0 } else { t - self.tau * (1.0 - (-t / self.tau).exp()) };
        let end = 101e-9;
        let lagged = (ramp(end - 50e-9) - ramp(end - 51e-9) - ramp(end - 100e-9) + ramp(end - 101e-9)) / 1e-9;
        let swing = self.k * IPULSE * lagged;
        assert!(swing > 0.1 * self.vq, "the output never leaves its band");
        (end + self.tau * (swing / (0.1 * self.vq)).ln() - FALL) / 1e-9
    }
}

fn tran_params(p: Output, n: Output) -> Vec<(&'static str, f64)> {
    vec![("vq_p", p.vq), ("k_p", p.k), ("tau_p", p.tau), ("vq_n", n.vq), ("k_n", n.k), ("tau_n", n.tau)]
}

fn outp(tau: f64) -> Output {
    Output { vq: 1.5, k: 5e3, tau }
}

fn outn(tau: f64) -> Output {
    Output { vq: 1.8, k: 5e3, tau }
}

#[test]
fn tran_reads_the_later_recovery() {
    for (case, p, n) in [("tran_outp_last", outp(17e-9), outn(12e-9)), ("tran_outn_last", outp(14e-9), outn(20e-9))] {
        let run = run(case, "tran", &["tran.spice"], &tran_params(p, n));
        let (rp, rn) = (p.recovery(), n.recovery());
        let hand = rp.max(rn);
        let printed = run.value("recovery_ns");
        println!("{case}: hand outp {rp:.4} ns and outn {rn:.4} ns, printed {printed:.4} ns");
        assert!((printed - hand).abs() <= RECOVERY_TOLERANCE_NS, "{case}: recovery_ns {printed} against {hand}");
        assert_eq!(printed <= RECOVERY_MAX_NS, hand <= RECOVERY_MAX_NS, "{case}: recovery_ns {printed} on the wrong side of {RECOVERY_MAX_NS}");
    }
}

#[test]
fn tran_output_that_never_comes_back_fails() {
    // a lag of 1 ms holds outp out of its band to the end of the run
    let stuck = Output { vq: 1.5, k: 1e10, tau: 1e-3 };
    let run = run("tran_never_back", "tran", &["tran.spice"], &tran_params(stuck, outn(12e-9)));
    let hand = (STOP - FALL) / 1e-9;
    let printed = run.value("recovery_ns");
    println!("tran_never_back: hand {hand:.4} ns (to the end of the run), printed {printed:.4} ns");
    assert!((printed - hand).abs() <= RECOVERY_TOLERANCE_NS, "recovery_ns {printed} against {hand}");
    assert!(printed > RECOVERY_MAX_NS);
}

#[test]
fn tran_output_that_never_leaves_prints_no_passing_figure() {
    // outn swings 0.3 mV against a band of 180 mV
    let quiet = Output { vq: 1.8, k: 1.0, tau: 12e-9 };
    let run = run("tran_never_out", "tran", &["tran.spice"], &tran_params(outp(17e-9), quiet));
    println!("tran_never_out: {:?}", run.complaints());
    assert!(run.passing("recovery_ns", |ns| ns <= RECOVERY_MAX_NS).is_empty());
}

#[test]
fn tran_stopped_early_prints_no_passing_figure() {
    let mut params = tran_params(outp(17e-9), outn(12e-9));
    params.push(("t_stop", 120e-9));
    let run = run("tran_stopped", "tran", &["tran.spice", "stop.spice"], &params);
    println!("tran_stopped: {:?}", run.complaints());
    assert!(run.error.is_some(), "run_bench passed a transient that stopped at 120 ns");
    assert!(run.passing("recovery_ns", |ns| ns <= RECOVERY_MAX_NS).is_empty(), "recovery_ns passes, both outputs are out at 120 ns");
}

// startup

fn iref_in_limits(ratio: f64) -> bool {
    (IREF_RATIO_MIN..=IREF_RATIO_MAX).contains(&ratio)
}

/// The startup fixture's reading over its rest value. A lag of tau trails a ramp of tramp
/// by tau/tramp (1 - exp(-tramp/tau)) of the final value at the ramp's end, and that error
/// then decays with tau until the reading.
fn lagged_ratio(tramp: f64, tau: f64, direction: f64) -> f64 {
    let error = tau / tramp * (1.0 - (-tramp / tau).exp()) * (-IREF_READ / tau).exp();
    1.0 + direction * error
}

#[test]
fn startup_reads_the_reference_after_the_ramp() {
    // name, tramp, lag, direction, whether the ratio lies inside the limits
    let cases = [
        // 0.94870, 0.95090, 1.04910 and 1.05130
        ("startup_1us_below", 1e-6, 6.9e-6, -1.0, false),
        ("startup_1us_low", 1e-6, 6.8e-6, -1.0, true),
        ("startup_1us_high", 1e-6, 6.8e-6, 1.0, true),
        ("startup_1us_above", 1e-6, 6.9e-6, 1.0, false),
        // 0.94904, 0.95097, 1.04903 and 1.05096
        ("startup_1ms_below", 1e-3, 68.3e-6, -1.0, false),
        ("startup_1ms_low", 1e-3, 66.3e-6, -1.0, true),
        ("startup_1ms_high", 1e-3, 66.3e-6, 1.0, true),
        ("startup_1ms_above", 1e-3, 68.3e-6, 1.0, false),
    ];
    for (case, tramp, tau, direction, inside) in cases {
        let run = run(case, "startup", &["startup.spice"], &[("tramp", tramp), ("tau_ref", tau), ("direction", direction)]);
        let hand = lagged_ratio(tramp, tau, direction);
        let printed = run.value("iref_ratio");
        println!("{case}: hand iref_ratio {hand:.5}, printed {printed:.5}");
        assert_eq!(iref_in_limits(hand), inside, "{case}: hand ratio {hand}");
        assert!((printed - hand).abs() <= IREF_TOLERANCE, "{case}: iref_ratio {printed} against {hand}");
        assert_eq!(iref_in_limits(printed), inside, "{case}: iref_ratio {printed} on the wrong side of the limits");
    }
}

#[test]
fn startup_without_its_inputs_prints_no_passing_figure() {
    // a reference without the rs net for both benches, and a ramp without tramp
    let cases = [
        ("startup_no_rs", "startup", "startup_no_rs.spice", vec![("tramp", 1e-6)]),
        ("startup_zero_no_rs", "startup_zero", "startup_no_rs.spice", vec![]),
        ("startup_no_tramp", "startup", "startup.spice", vec![("tau_ref", 6.8e-6), ("direction", -1.0)]),
    ];
    for (case, bench, fixture, params) in cases {
        let run = run(case, bench, &[fixture], &params);
        println!("{case}: {:?}", run.complaints());
        assert!(run.passing("iref_ratio", iref_in_limits).is_empty(), "{case}");
    }
}

#[test]
fn startup_stopped_early_prints_no_passing_figure() {
    // both runs stop at 10 us, before their readings at 21 and 20 us
    let ramp = run("startup_stopped", "startup", &["startup.spice", "stop.spice"], &[("tramp", 1e-6), ("tau_ref", 6.8e-6), ("direction", -1.0), ("t_stop", 10e-6)]);
    let zero = run("startup_zero_stopped", "startup_zero", &["startup_zero.spice", "stop.spice"], &zero_params(0.5e-6, 1e-6, 0.0, 0.0, Some(10e-6)));
    for run in [ramp, zero] {
        println!("{}: {:?}", run.case, run.complaints());
        assert!(run.error.is_some(), "{}: run_bench passed a transient that stopped at 10 us", run.case);
        assert!(run.passing("iref_ratio", iref_in_limits).is_empty(), "{}", run.case);
    }
}

// startup_zero

fn zero_params(tau_gn: f64, tau_gp: f64, lead: f64, overshoot: f64, stop: Option<f64>) -> Vec<(&'static str, f64)> {
    let mut params = vec![("tau_gn", tau_gn), ("tau_gp", tau_gp), ("lead", lead), ("overshoot", overshoot)];
    params.extend(stop.map(|t| ("t_stop", t)));
    params
}

/// The startup_zero fixture's reference current over its rest value, a time t after the
/// start from the zero state
fn zero_start_ratio(t: f64, tau_gn: f64, tau_gp: f64, lead: f64, overshoot: f64) -> f64 {
    (lead + (1.0 - lead) * (1.0 - (-t / tau_gn).exp())) * (1.0 + overshoot * (-t / tau_gp).exp())
}

/// The share of the current at t = 0. The bench prints it twice, once from its measure.
fn iref_start(run: &Run) -> f64 {
    let printed = run.values("iref_start");
    assert!(!printed.is_empty() && printed.iter().all(|&v| v == printed[0]), "{}: iref_start printed {printed:?}", run.case);
    printed[0]
}

#[test]
fn startup_zero_reads_the_reference_after_the_start() {
    // name, tau_gn, tau_gp, overshoot, whether the ratio lies inside the limits
    let cases = [
        // a slow start, 0.94901 and 0.95103
        ("zero_slow_below", 6.72e-6, 1e-6, 0.0, false),
        ("zero_slow_low", 6.63e-6, 1e-6, 0.0, true),
        // an overshoot, 1.04897 and 1.05099
        ("zero_over_high", 0.5e-6, 6.63e-6, 1.0, true),
        ("zero_over_above", 0.5e-6, 6.72e-6, 1.0, false),
    ];
    for (case, tau_gn, tau_gp, overshoot, inside) in cases {
        let run = run(case, "startup_zero", &["startup_zero.spice"], &zero_params(tau_gn, tau_gp, 0.0, overshoot, None));
        let hand = zero_start_ratio(IREF_READ, tau_gn, tau_gp, 0.0, overshoot);
        let (start, printed) = (iref_start(&run), run.value("iref_ratio"));
        println!("{case}: hand iref_start 0 and iref_ratio {hand:.5}, printed {start:.5} and {printed:.5}");
        assert_eq!(iref_in_limits(hand), inside, "{case}: hand ratio {hand}");
        assert!(start.abs() <= IREF_TOLERANCE, "{case}: iref_start {start} against 0");
        assert!((printed - hand).abs() <= IREF_TOLERANCE, "{case}: iref_ratio {printed} against {hand}");
        assert_eq!(iref_in_limits(printed), inside, "{case}: iref_ratio {printed} on the wrong side of the limits");
    }
}

#[test]
fn startup_zero_prints_no_ratio_unless_it_starts_from_zero() {
    // name, the share of the current that flows without gn
    for (case, lead) in [("zero_lead_inside", 0.009), ("zero_lead_outside", 0.011)] {
        let run = run(case, "startup_zero", &["startup_zero.spice"], &zero_params(0.5e-6, 1e-6, lead, 0.0, None));
        let start = iref_start(&run);
        let printed = run.values("iref_ratio");
        let hand = zero_start_ratio(IREF_READ, 0.5e-6, 1e-6, lead, 0.0);
        println!("{case}: hand iref_start {lead} and iref_ratio {hand:.5}, printed {start:.5} and {printed:?}");
        assert!((start - lead).abs() <= IREF_TOLERANCE, "{case}: iref_start {start} against {lead}");
        if lead < ZERO_STATE {
            assert_eq!(printed.len(), 1, "{case}: iref_ratio printed {printed:?}");
            assert!((printed[0] - hand).abs() <= IREF_TOLERANCE, "{case}: iref_ratio {} against {hand}", printed[0]);
        } else {
            assert!(printed.is_empty(), "{case}: iref_ratio {printed:?} from a run that did not start from zero");
        }
    }
}

// noise

/// Rf of the noise fixture, for 4.9740 and 5.0268 pA/rtHz at 27 C
const NOISE_RF_BELOW: f64 = 335.0;
const NOISE_RF_ABOVE: f64 = 328.0;

fn noise_params(rf: f64, coupling: f64) -> Vec<(&'static str, f64)> {
    vec![("rf", rf), ("coupling", coupling)]
}

/// Input noise in pA/rtHz of the noise fixture at tt. Each Rf puts 4kT/Rf into its input,
/// and the differential output of 2 Rf i_pd refers the sum to i_pd with a quarter of its
/// power, which leaves 2kT/Rf.
fn rf_noise_pa(rf: f64) -> f64 {
    let kt = pdk::thermal_energy(pdk::corner("tt").unwrap().temp);
    (2.0 * kt / rf).sqrt() * 1e12
}

/// The fixture's density is flat, so the density at 1 MHz and the band average both equal
/// the hand value, and one run of each Rf reads both.
#[test]
fn noise_reads_the_density_at_1mhz_and_the_band_average() {
    for (case, rf) in [("noise_below", NOISE_RF_BELOW), ("noise_above", NOISE_RF_ABOVE)] {
        let run = run(case, "noise", &["noise.spice"], &noise_params(rf, 1.0));
        let hand = rf_noise_pa(rf);
        let (at_1mhz, average) = (run.value("in_1mhz_pa"), run.value("in_avg_pa"));
        println!("{case}: hand {hand:.5} pA/rtHz, printed in_1mhz_pa {at_1mhz:.5} and in_avg_pa {average:.5}");
        assert!(close(at_1mhz, hand, NOISE_TOLERANCE), "{case}: in_1mhz_pa {at_1mhz} against {hand}");
        assert!(close(average, hand, NOISE_TOLERANCE), "{case}: in_avg_pa {average} against {hand}");
        assert_eq!(average <= NOISE_MAX_PA, hand <= NOISE_MAX_PA, "{case}: in_avg_pa {average} on the wrong side of {NOISE_MAX_PA}");
    }
    assert!(rf_noise_pa(NOISE_RF_BELOW) <= NOISE_MAX_PA && rf_noise_pa(NOISE_RF_ABOVE) > NOISE_MAX_PA);
}

#[test]
fn noise_deaf_to_the_photocurrent_prints_no_passing_figure() {
    let run = run("noise_deaf", "noise", &["noise.spice"], &noise_params(NOISE_RF_BELOW, 0.0));
    println!("noise_deaf: {:?}", run.complaints());
    assert!(run.passing("in_avg_pa", |pa| pa <= NOISE_MAX_PA).is_empty(), "in_avg_pa passes, the fixture's outputs never move");
}
