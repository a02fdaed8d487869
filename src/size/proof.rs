//! The proof of a sized candidate on its schematic: the tran and ac benches at all six
//! corners, one ngspice run a job with one thread, on the schematic with the sizing's
//! wiring allowances lumped onto `inp`, `inn`, `x`, the outputs and the gate lines of M8
//! and M10. A candidate passes when, at every corner, both outputs are back inside 10% of
//! their quiescent voltages within 36 ns of the pulse's falling edge and stay inside 8%
//! from 36 ns on, and the bench bandwidth is at least 30 MHz (design review V2 to V4).
//! A run that cannot be read, or whose outputs hold no pulse, is an error, never a pass.

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, ensure, Context, Result};
use serde::Serialize;

use super::circuit::Circuit;
use super::evaluate::Wiring;
use crate::netlist::{self, BenchValue};
use crate::pdk::{self, Corner};
use crate::spice::{self, Data, Ngspice};

/// Recovery on the bench at most this long, in ns after the 50% point of the falling edge
pub const RECOVERY_MAX_NS: f64 = 36.0;
pub const RECOVERY_MAX: f64 = RECOVERY_MAX_NS * 1e-9;
/// From RECOVERY_MAX on both outputs stay inside this share of their quiescent voltages
pub const BAND_AT_MAX: f64 = 0.08;
/// The band of the recovery row
pub const BAND: f64 = 0.10;
/// Least bench bandwidth
pub const BANDWIDTH_MIN: f64 = 30e6;

/// What the tran bench fixes: the falling edge's 50% point, where the quiescent voltages are
/// read, the pulse's middle and the end of the run
pub const FALL: f64 = 100.5e-9;
pub const QUIESCENT_AT: f64 = 49e-9;
pub const PULSE_FROM: f64 = 51e-9;
pub const STOP: f64 = 500e-9;
pub const OUTPUTS: &str = "tran_outputs";
pub const COLUMNS: [&str; 3] = ["time", "v(outp)", "v(outn)"];
/// The ac bench's printed bandwidth in MHz
pub const BANDWIDTH: &str = "bw_mhz";

/// The benches of the proof
pub const BENCHES: [&str; 2] = ["tran", "ac"];

/// What the benches gave at one corner
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct CornerProof {
    pub corner: &'static str,
    /// ns
    pub recovery: f64,
    /// the largest deviation of either output from its quiescent voltage from 36 ns on, as
    /// a share of it
    pub deviation: f64,
    /// MHz
    pub bandwidth: f64,
    /// the benches whose operating point ngspice found only by its transient op, after
    /// gmin and source stepping failed; their figures are not numbers
    pub unconverged: Vec<&'static str>,
}

/// One check of the proof that a corner misses, with the figure reached
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub row: &'static str,
    pub corner: &'static str,
    pub text: String,
    /// how far past its limit, as a share of the limit, to find the closest candidate
    pub shortfall: f64,
}

impl CornerProof {
    /// The checks of this corner that fail
    pub fn misses(&self) -> Vec<Miss> {
        let mut misses = Vec::new();
        let c = self.corner;
        for bench in &self.unconverged {
            misses.push(Miss { row: "operating point", corner: c, text: format!("the {bench} bench at {c} finds its operating point only by the transient op"), shortfall: 1.0 });
        }
        if !self.unconverged.is_empty() {
            return misses;
        }
        let limit_ns = RECOVERY_MAX_NS;
        if !(self.recovery <= limit_ns) {
            misses.push(Miss { row: "recovery", corner: c, text: format!("recovery {:.2} ns at {c}, above {limit_ns:.0} ns", self.recovery), shortfall: self.recovery / limit_ns - 1.0 });
        }
        if !(self.deviation <= BAND_AT_MAX) {
            misses.push(Miss {
                row: "recovery",
                corner: c,
                text: format!("an output {:.2}% from quiescent at {c} from {limit_ns:.0} ns on, outside {:.0}%", self.deviation * 100.0, BAND_AT_MAX * 100.0),
                shortfall: self.deviation / BAND_AT_MAX - 1.0,
            });
        }
        let least = BANDWIDTH_MIN / 1e6;
        if !(self.bandwidth >= least) {
            misses.push(Miss { row: "bandwidth", corner: c, text: format!("bandwidth {:.2} MHz at {c}, below {least:.0} MHz", self.bandwidth), shortfall: 1.0 - self.bandwidth / least });
        }
        misses
    }
}

/// The proof of one candidate at the six corners
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Proof {
    pub corners: Vec<CornerProof>,
}

impl Proof {
    pub fn misses(&self) -> Vec<Miss> {
        self.corners.iter().flat_map(CornerProof::misses).collect()
    }

    pub fn passed(&self) -> bool {
        self.misses().is_empty()
    }

    /// The corner of the longest recovery, and that of the least bandwidth; the first of
    /// equal ones
    pub fn worst_recovery(&self) -> Option<&CornerProof> {
        self.corners.iter().fold(None, |worst: Option<&CornerProof>, c| if worst.is_none_or(|w| c.recovery > w.recovery) { Some(c) } else { worst })
    }

    pub fn worst_bandwidth(&self) -> Option<&CornerProof> {
        self.corners.iter().fold(None, |worst: Option<&CornerProof>, c| if worst.is_none_or(|w| c.bandwidth < w.bandwidth) { Some(c) } else { worst })
    }

    /// The sum of the shortfalls of every miss, so that of two refused candidates the one
    /// with the smaller sum came closer
    pub fn shortfall(&self) -> f64 {
        self.misses().iter().map(|m| m.shortfall).sum()
    }

    /// The misses on one line, worst first for each row
    pub fn summary(&self) -> String {
        let mut misses = self.misses();
        misses.sort_by(|a, b| b.shortfall.total_cmp(&a.shortfall));
        misses.iter().map(|m| m.text.clone()).collect::<Vec<_>>().join("; ")
    }
}

/// Whether an ngspice log shows gmin and source stepping failing, so that the operating
/// point came from the transient op
pub fn stepping_failed(log: &str) -> bool {
    let lower = log.to_ascii_lowercase();
    lower.contains("source stepping failed") && lower.contains("transient op started")
}

/// The wiring allowances as capacitors to vss on the nets of `tia_core`, one line each
pub fn wiring_lines(wiring: &Wiring) -> String {
    let mut text = String::from("* the sizing's wiring allowances, lumped on by the proof\n");
    for (net, c) in [("inp", wiring.input), ("inn", wiring.input), ("xa", wiring.x), ("xb", wiring.x), ("outp", wiring.output), ("outn", wiring.output), ("g8a", wiring.gate), ("g8b", wiring.gate)] {
        writeln!(text, "Cwire_{net} {net} vss {:e}", c).unwrap();
    }
    text
}

/// The schematic of a candidate with the wiring allowances inside `tia_core`
pub fn netlist(circuit: &Circuit, command: &str, wiring: &Wiring) -> Result<String> {
    let text = netlist::tia(circuit, command);
    let end = ".ends tia_core\n";
    let Some(at) = text.find(end) else { bail!("the schematic holds no .ends tia_core") };
    Ok(format!("{}{}{}", &text[..at], wiring_lines(wiring), &text[at..]))
}

/// The value of `wave` at `at`, linear between samples
fn value_at(time: &[f64], wave: &[f64], at: f64) -> Result<f64> {
    let Some(k) = time.windows(2).position(|pair| pair[0] <= at && at <= pair[1]) else {
        bail!("no sample about {:.1} ns", at / 1e-9);
    };
    let t = (at - time[k]) / (time[k + 1] - time[k]);
    Ok(wave[k] + t * (wave[k + 1] - wave[k]))
}

/// The last time after FALL at which `wave` lies outside the band about `quiescent`, where
/// it crosses back in; None when it never leaves; the run's end when it is still outside there
fn last_outside(time: &[f64], wave: &[f64], quiescent: f64, band: f64) -> Option<f64> {
    let outside = |v: f64| (v - quiescent).abs() - band * quiescent.abs();
    let k = (0..time.len()).rev().take_while(|&k| time[k] > FALL).find(|&k| outside(wave[k]) > 0.0)?;
    if k + 1 == time.len() {
        return Some(time[k]);
    }
    let (before, after) = (outside(wave[k]), outside(wave[k + 1]));
    Some(time[k] + before / (before - after) * (time[k + 1] - time[k]))
}

/// Recovery in ns and the greatest share off quiescent from 36 ns on, from the saved outputs
pub fn tran_figures(data: &Data) -> Result<(f64, f64)> {
    ensure!(data.rows.len() >= 2, "fewer than two samples");
    let time: Vec<f64> = data.rows.iter().map(|row| row[0]).collect();
    for pair in time.windows(2) {
        ensure!(pair[1] > pair[0], "time {:e} s does not rise from {:e} s", pair[1], pair[0]);
    }
    let end = time[time.len() - 1];
    ensure!((end / STOP - 1.0).abs() < 1e-6, "the run ends at {:.1} ns, not at {:.0} ns", end / 1e-9, STOP / 1e-9);
    let check_from = FALL + RECOVERY_MAX;
    let mut latest = FALL;
    let mut deviation: f64 = 0.0;
    for (column, name) in [(1, "v(outp)"), (2, "v(outn)")] {
        let wave: Vec<f64> = data.rows.iter().map(|row| row[column]).collect();
        let quiescent = value_at(&time, &wave, QUIESCENT_AT)?;
        ensure!(quiescent.abs() > 1e-3, "{name} rests at {quiescent:.4} V, so it has no band");
        let during = (0..time.len()).filter(|&k| time[k] >= PULSE_FROM && time[k] <= FALL).map(|k| (wave[k] - quiescent).abs() / quiescent.abs()).fold(0.0, f64::max);
        ensure!(during > BAND, "{name} holds no pulse: it stays within {:.1}% of its quiescent {quiescent:.4} V during the pulse", during * 100.0);
        if let Some(time) = last_outside(&time, &wave, quiescent, BAND) {
            latest = latest.max(time);
        }
        let at = (value_at(&time, &wave, check_from)? - quiescent).abs() / quiescent.abs();
        let after = (0..time.len()).filter(|&k| time[k] >= check_from).map(|k| (wave[k] - quiescent).abs() / quiescent.abs()).fold(at, f64::max);
        deviation = deviation.max(after);
    }
    Ok(((latest - FALL) / 1e-9, deviation))
}

/// A tran run's figures from its folder
pub fn read_tran(folder: &Path) -> Result<(f64, f64)> {
    let path = folder.join(OUTPUTS);
    let data = spice::read_wrdata_any(&path, &COLUMNS)?;
    tran_figures(&data).map_err(|e| anyhow!("{}: {e}", path.display()))
}

/// An ac run's bandwidth in MHz from its log
pub fn read_ac(folder: &Path) -> Result<f64> {
    let path = folder.join(spice::LOG);
    let log = fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let bandwidth = spice::printed(&log, BANDWIDTH).map_err(|e| anyhow!("{}: {e}", path.display()))?;
    let bandwidth = bandwidth.ok_or_else(|| anyhow!("{}: the ac bench printed no {BANDWIDTH}", path.display()))?;
    ensure!(bandwidth > 0.0, "{}: {BANDWIDTH} = {bandwidth} is no bandwidth", path.display());
    Ok(bandwidth)
}

/// Runs the proof of a candidate in `folder`: its netlist, and each bench at each corner in
/// a folder of its own, `jobs` at once
pub fn run(circuit: &Circuit, values: &[BenchValue], command: &str, folder: &Path, jobs: usize) -> Result<Proof> {
    let ngspice = Ngspice::new()?;
    fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let netlist_path = folder.join("tia_wired.spice");
    fs::write(&netlist_path, netlist(circuit, command, &Wiring::DRAWN)?).with_context(|| format!("cannot write {}", netlist_path.display()))?;
    let mut decks = Vec::new();
    for bench in BENCHES {
        let template = netlist::BENCHES.iter().find(|(name, _)| *name == bench).map(|(_, t)| *t).expect("the proof's benches are benches of tia");
        decks.push((bench, netlist::render(bench, template, values, command)?));
    }
    let runs: Vec<(&str, &String, Corner)> = decks.iter().flat_map(|(bench, deck)| pdk::CORNERS.iter().map(move |corner| (*bench, deck, *corner))).collect();
    let done = crate::jobs::in_order(&runs, jobs, |(bench, deck, corner)| -> Result<(PathBuf, bool)> {
        let run = folder.join(format!("{bench}_{}", corner.name));
        match ngspice.run(&run, &spice::bench_at(deck, &netlist_path, corner)?) {
            Ok(()) => Ok((run, true)),
            // an operating point that gmin and source stepping cannot find is the
            // candidate's, so it is refused for it; any other failure stops the sizing
            Err(_) if fs::read_to_string(run.join(spice::LOG)).is_ok_and(|log| stepping_failed(&log)) => Ok((run, false)),
            Err(e) => Err(e),
        }
    });
    let mut corners = Vec::new();
    for (index, corner) in pdk::CORNERS.iter().enumerate() {
        let (tran, tran_converged) = done[index].as_ref().map_err(|e| anyhow!("{e:#}"))?;
        let (ac, ac_converged) = done[pdk::CORNERS.len() + index].as_ref().map_err(|e| anyhow!("{e:#}"))?;
        let (recovery, deviation) = if *tran_converged { read_tran(tran)? } else { (f64::NAN, f64::NAN) };
        let bandwidth = if *ac_converged { read_ac(ac)? } else { f64::NAN };
        let mut unconverged = Vec::new();
        unconverged.extend((!tran_converged).then_some("tran"));
        unconverged.extend((!ac_converged).then_some("ac"));
        corners.push(CornerProof { corner: corner.name, recovery, deviation, bandwidth, unconverged });
    }
    Ok(Proof { corners })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner(corner: &'static str, recovery: f64, deviation: f64, bandwidth: f64) -> CornerProof {
        CornerProof { corner, recovery, deviation, bandwidth, unconverged: Vec::new() }
    }

    #[test]
    fn limits_just_inside_and_past() {
        assert!(corner("tt", 36.0, 0.08, 30.0).misses().is_empty());
        let past = corner("tt", 36.05, 0.0801, 29.95).misses();
        let texts: Vec<&str> = past.iter().map(|m| m.text.as_str()).collect();
        assert_eq!(texts, ["recovery 36.05 ns at tt, above 36 ns", "an output 8.01% from quiescent at tt from 36 ns on, outside 8%", "bandwidth 29.95 MHz at tt, below 30 MHz"]);
        // a figure that is not a number is no pass
        assert_eq!(corner("tt", f64::NAN, f64::NAN, f64::NAN).misses().len(), 3);
    }

    /// Outputs at rest at 0.75 V (outp) and 0.80 V (outn), pushed 40% away by the pulse,
    /// back linearly to `level` (a share off rest) at `back`, after the falling edge, and
    /// from there on at that level; 0.1 ns steps to STOP
    fn outputs(back: f64, level: f64) -> Data {
        let wave = |t: f64, rest: f64| {
            let off = if t < 50e-9 {
                0.0
            } else if t <= FALL {
                0.4
            } else if t < FALL + back {
                0.4 + (level - 0.4) * (t - FALL) / back
            } else {
                level
            };
            rest * (1.0 + off)
        };
        let rows = (0..=5000).map(|k| k as f64 * 0.1e-9).map(|t| vec![t, wave(t, 0.75), wave(t, 0.80)]).collect();
        Data { names: COLUMNS.iter().map(|n| n.to_string()).collect(), rows }
    }

    #[test]
    fn recovery_and_the_band_at_36_ns() {
        // back to 1% at 20 ns: the 10% edge is crossed at 20 (0.4 - 0.1)/(0.4 - 0.01) ns
        let (recovery, deviation) = tran_figures(&outputs(20e-9, 0.01)).unwrap();
        assert!((recovery - 20.0 * 0.3 / 0.39).abs() < 0.01, "{recovery}");
        assert!((deviation - 0.01).abs() < 1e-9, "{deviation}");
        // resting just inside and just past 8% from 36 ns on
        let inside = tran_figures(&outputs(20e-9, 0.0799)).unwrap();
        assert!(Proof { corners: vec![corner("tt", inside.0, inside.1, 50.0)] }.passed(), "{inside:?}");
        let past = tran_figures(&outputs(20e-9, 0.0801)).unwrap();
        let misses = corner("tt", past.0, past.1, 50.0).misses();
        assert_eq!(misses.len(), 1, "{misses:?}");
        assert_eq!(misses[0].text, "an output 8.01% from quiescent at tt from 36 ns on, outside 8%");
        // still outside 10% at the end: the recovery is the whole run
        let stuck = tran_figures(&outputs(20e-9, 0.2)).unwrap();
        assert!((stuck.0 - (STOP - FALL) / 1e-9).abs() < 1e-6, "{stuck:?}");
    }

    #[test]
    fn outputs_that_cannot_be_read_are_errors() {
        let mut flat = outputs(20e-9, 0.01);
        for row in &mut flat.rows {
            row[1] = 0.75;
        }
        let err = tran_figures(&flat).unwrap_err().to_string();
        assert!(err.starts_with("v(outp) holds no pulse"), "{err}");
        let mut short = outputs(20e-9, 0.01);
        short.rows.truncate(4000);
        assert!(tran_figures(&short).unwrap_err().to_string().contains("the run ends at 399.9 ns"));
        let mut backwards = outputs(20e-9, 0.01);
        backwards.rows.swap(10, 11);
        assert!(tran_figures(&backwards).unwrap_err().to_string().contains("does not rise"));
        let empty = Data { names: Vec::new(), rows: Vec::new() };
        assert!(tran_figures(&empty).is_err());
        // an ac log without its figure, or with a figure that is no bandwidth
        let dir = std::env::temp_dir().join(format!("tilesizer-proof-test-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        for (log, says) in [("zt_kohm = 5\n", "printed no bw_mhz"), ("bw_mhz = -3\n", "is no bandwidth"), ("bw_mhz = 3 4\n", "does not hold one number")] {
            std::fs::write(dir.join(spice::LOG), log).unwrap();
            let err = read_ac(&dir).unwrap_err().to_string();
            assert!(err.contains(says), "{err}");
        }
        std::fs::remove_file(dir.join(spice::LOG)).unwrap();
        assert!(read_ac(&dir).unwrap_err().to_string().contains("cannot read"));
        assert!(format!("{:#}", read_tran(&dir).unwrap_err()).contains("cannot read"));
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn stepping_failure_is_told_from_other_faults() {
        assert!(stepping_failed("Warning: source stepping failed\nNote: Transient op started\n"));
        assert!(!stepping_failed("Note: Transient op started\n"));
        assert!(!stepping_failed("Error: no such vector bw\n"));
        let refused = CornerProof { corner: "ss_cold", recovery: f64::NAN, deviation: f64::NAN, bandwidth: 40.0, unconverged: vec!["tran"] };
        let misses = refused.misses();
        assert_eq!(misses.len(), 1);
        assert_eq!(misses[0].text, "the tran bench at ss_cold finds its operating point only by the transient op");
    }

    #[test]
    fn wiring_goes_inside_tia_core() {
        let lines = wiring_lines(&Wiring::DRAWN);
        assert!(lines.contains("Cwire_inp inp vss 1e-13\n") && lines.contains("Cwire_xb xb vss 6e-14\n") && lines.contains("Cwire_g8a g8a vss 2e-14\n"), "{lines}");
        assert_eq!(lines.lines().filter(|l| l.starts_with("Cwire_")).count(), 8);
    }

    #[test]
    fn worst_corners_in_either_order() {
        for order in [[0usize, 1], [1, 0]] {
            let both = [corner("ss_hot", 20.0, 0.01, 40.0), corner("sf_hot", 29.0, 0.02, 35.0)];
            let proof = Proof { corners: order.iter().map(|&k| both[k].clone()).collect() };
            assert_eq!(proof.worst_recovery().unwrap().corner, "sf_hot");
            assert_eq!(proof.worst_bandwidth().unwrap().corner, "sf_hot");
        }
        let proof = Proof { corners: vec![corner("tt", 40.0, 0.05, 31.0), corner("ss_hot", 30.0, 0.05, 29.0)] };
        assert_eq!(proof.summary(), "recovery 40.00 ns at tt, above 36 ns; bandwidth 29.00 MHz at ss_hot, below 30 MHz");
        assert!((proof.shortfall() - (40.0 / 36.0 - 1.0 + 1.0 - 29.0 / 30.0)).abs() < 1e-12);
    }
}
