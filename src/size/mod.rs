//! The sizing of `tia`: a request (transimpedance, photodiode capacitance, I_B, X and K)
//! and the characterisation tables become every device of the amplifier and its reference.
//! The reference, the mirrors and the bias lines follow from fixed design rules below. The
//! input pair, the drive transistor, the sensing diode and the compensation capacitor are
//! searched, each candidate solved at all six corners, and the one that meets every target
//! with the widest phase margin is kept.

pub mod circuit;
pub mod evaluate;
pub mod report;
pub mod solve;

use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Serialize;

use crate::lut::{Manifest, Table};
use crate::model;
use crate::pdk::{self, Corner};
use crate::units::{Capacitance, Current, Resistance};
use circuit::{Cell, Circuit, Geometry, Segment, FINGER_MAX};
use evaluate::{Figures, Targets};
use solve::Corners;

/// What `tilesizer size tia` is asked for
#[derive(Clone, Copy, Debug, Serialize)]
pub struct Request {
    /// the transimpedance that the trim aims at, Rf A/(1 + A) of each output
    pub rf: Resistance,
    pub cpd: Capacitance,
    pub ib: Current,
    pub x: f64,
    pub k: f64,
}

/// The ranges that the tables and the thesis's model cover
pub const RF_RANGE: (f64, f64) = (1e3, 20e3);
pub const CPD_RANGE: (f64, f64) = (0.5e-12, 10e-12);
pub const IB_RANGE: (f64, f64) = (10e-6, 100e-6);

impl Request {
    pub fn check(&self) -> Result<()> {
        model::quiescent_drive_current(self.ib, self.x, self.k)?;
        let within = |value: f64, (low, high): (f64, f64)| value >= low && value <= high;
        if !within(self.rf.0, RF_RANGE) {
            bail!("--rf {} lies outside {} to {}, the range that the sizing covers", self.rf, Resistance(RF_RANGE.0), Resistance(RF_RANGE.1));
        }
        if !within(self.cpd.0, CPD_RANGE) {
            bail!("--cpd {} lies outside {} to {}, the range that the sizing covers", self.cpd, Capacitance(CPD_RANGE.0), Capacitance(CPD_RANGE.1));
        }
        if !within(self.ib.0, IB_RANGE) {
            bail!("--ib {} lies outside {} to {}, the range that the sizing covers", self.ib, Current(IB_RANGE.0), Current(IB_RANGE.1));
        }
        Ok(())
    }
}

// Design rules of the reference and the mirrors
/// Current of one finger of the PMOS mirror family at tt
pub const UNIT_CURRENT: f64 = 10e-6;
pub const MIRROR_L: f64 = 1e-6;
pub const MIRROR_GM_ID: f64 = 7.0;
pub const PAIR_L: f64 = 2e-6;
pub const PAIR_GM_ID: f64 = 20.0;
pub const PAIR_RATIO: u32 = 4;
/// The start-up pull-up has its gate on vb11, which is at 0 V while the reference is off
pub const STARTUP_LOAD: (f64, f64) = (2e-6, 5e-6);
pub const STARTUP_DEVICE: (f64, f64) = (2e-6, 1e-6);

// Design rules of the amplifier
pub const INPUT_L: f64 = 0.6e-6;
pub const SINK_L: f64 = 2e-6;
pub const SENSE_L: f64 = 0.4e-6;
pub const SHIFTER_L: f64 = 0.45e-6;
pub const SHIFTER_GM_ID: f64 = 10.0;
pub const FEED_CASCODE_L: f64 = 0.4e-6;
pub const CLAMP: (u32, f64, f64) = (2, 10e-6, 0.45e-6);
pub const SWITCH_L: f64 = 0.45e-6;
/// Each trim switch, on at tt, has a quarter of its segment's resistance
pub const SWITCH_SHARE: f64 = 0.25;
pub const RESISTOR_WIDTH: f64 = 1e-6;
/// The trim covers -15% to +20% in 3 bits, with code 4 at the drawn value
pub const TRIM_STEP: f64 = 0.05;
pub const TRIM_NOMINAL: u32 = 4;
/// The tail is sized so that at tt the pair can steer the whole recovery pulse into one side
pub const RECOVERY_PULSE: f64 = 300e-6;
/// MIM capacitance per area and per perimeter (cornerCAP.lib typ, capacitors_mod.lib)
pub const MIM_AREA: f64 = 1.5e-3;
pub const MIM_PERIMETER: f64 = 40e-12;
pub const MIM_SIDE_MIN: f64 = 1.14e-6;

/// The command that makes the tables, named when they are missing
pub const CHARAC: &str = "tilesizer charac --pdk ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos";

/// The tables of both devices at the six corners
pub struct Tables {
    pub nmos: Vec<Table>,
    pub pmos: Vec<Table>,
}

impl Tables {
    pub fn load(dir: &Path) -> Result<Tables> {
        if !dir.join(crate::lut::MANIFEST).is_file() {
            bail!("no characterisation tables in {} (no {}); run {CHARAC}", dir.display(), crate::lut::MANIFEST);
        }
        let manifest = Manifest::read(dir)?;
        if manifest.reduced {
            bail!("the tables in {} were swept on a reduced grid ({}); run {CHARAC}", dir.display(), manifest.command);
        }
        let names: Vec<(&str, Corner)> = [pdk::HV_NMOS, pdk::HV_PMOS].iter().flat_map(|device| pdk::CORNERS.iter().map(move |corner| (*device, *corner))).collect();
        let loaded: Vec<Result<Table>> = std::thread::scope(|scope| {
            let handles: Vec<_> = names.iter().map(|(device, corner)| scope.spawn(move || Table::load(dir, device, corner.name))).collect();
            handles.into_iter().map(|handle| handle.join().expect("a table loader panicked")).collect()
        });
        let mut tables = Vec::new();
        for result in loaded {
            tables.push(result.with_context(|| format!("run {CHARAC}"))?);
        }
        let pmos = tables.split_off(pdk::CORNERS.len());
        Ok(Tables { nmos: tables, pmos })
    }

    pub fn corner(&self, index: usize) -> Corners<'_> {
        Corners { corner: pdk::CORNERS[index], nmos: &self.nmos[index], pmos: &self.pmos[index] }
    }
}

/// The searched part of a design
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct Choice {
    pub tail: f64,
    pub input_gm_id: f64,
    pub drive_gm_id: f64,
    pub drive_l: f64,
    pub sense_gm_id: f64,
    pub cf: f64,
}

/// A finished design
#[derive(Clone, Debug, Serialize)]
pub struct Design {
    pub request: Request,
    pub targets: Targets,
    pub choice: Choice,
    pub circuit: Circuit,
    pub corners: Vec<Figures>,
    pub candidates: usize,
}

/// Fingers of a device and of its copy at `ratio`, with equal finger widths where a
/// finger count of at most 40 allows it
fn ratioed(pmos: bool, w: f64, l: f64, ratio: f64) -> (Geometry, Geometry) {
    let least = (w / FINGER_MAX - 1e-9).ceil().max(1.0) as u32;
    for fingers in least..=40 {
        let copied = ratio * fingers as f64;
        if copied >= 1.0 - 1e-9 && (copied - copied.round()).abs() < 1e-6 && w / fingers as f64 >= circuit::WIDTH_MIN {
            let main = Geometry::new(pmos, fingers, w / fingers as f64, l);
            return (main, Geometry::new(pmos, copied.round() as u32, main.finger_width, l));
        }
    }
    let main = Geometry::split(pmos, w, l, FINGER_MAX);
    let copied = Geometry::split(pmos, ratio * main.width(), l, FINGER_MAX);
    (main, copied)
}

/// The rppd length of a resistance at tt
fn rppd(r: f64) -> Result<f64> {
    let tt = pdk::CORNERS[0];
    pdk::rppd_length(r, RESISTOR_WIDTH, tt.res, tt.temp)
}

/// Draws the circuit of one choice from the tt tables. `r_drawn` is R1 and Rf at code 4.
pub fn draw(request: &Request, choice: &Choice, tt: &Corners, r_drawn: f64) -> Result<Circuit> {
    let vdd = tt.corner.vdd;
    let id7 = model::quiescent_drive_current(request.ib, request.x, request.k)?.0;

    // PMOS mirror family: one finger carries UNIT_CURRENT at MIRROR_GM_ID
    let unit_point = tt.pmos.at_gm_id(MIRROR_GM_ID, MIRROR_L, 1.0, 0.0)?;
    let mirror = Geometry::new(true, 1, UNIT_CURRENT / unit_point.current_density(), MIRROR_L);
    let mirror_cascode = mirror;

    // beta multiplier pair in weak inversion, and R_s from the tt tables
    let pair_point = tt.nmos.at_gm_id(PAIR_GM_ID, PAIR_L, 0.6, 0.0)?;
    let pair_unit = Geometry::split(false, UNIT_CURRENT / pair_point.current_density(), PAIR_L, FINGER_MAX);
    let pair_wide = pair_unit.scaled(pair_unit.fingers * PAIR_RATIO);
    let vgs1 = tt.vgs_for(&pair_unit, UNIT_CURRENT, None, 0.0)?;
    let mut rs = 50e-3 / UNIT_CURRENT;
    for _ in 0..20 {
        let vgs2 = tt.vgs_for(&pair_wide, UNIT_CURRENT, Some(1.0), UNIT_CURRENT * rs)?;
        rs = (vgs1 - vgs2) / UNIT_CURRENT;
    }
    let rs = circuit::Resistor { name: "RS".into(), cell: Cell::Iref, plus: "rs".into(), minus: "vss".into(), w: RESISTOR_WIDTH, l: rppd(rs)? };

    // start-up branch
    let startup_load = Geometry::new(true, 1, STARTUP_LOAD.0, STARTUP_LOAD.1);
    let startup_sense = pair_unit.scaled(2 * pair_unit.fingers);
    let startup = Geometry::new(false, 1, STARTUP_DEVICE.0, STARTUP_DEVICE.1);

    // tail, input pair and the replica that biases M3
    let tail_units = (choice.tail / UNIT_CURRENT).round().max(2.0) as u32;
    let tail = mirror.scaled(tail_units);
    let half = tail_units as f64 * UNIT_CURRENT / 2.0;
    let input_point = tt.pmos.at_gm_id(choice.input_gm_id, INPUT_L, 1.0, 0.0)?;
    let input_width = half / input_point.current_density();
    let input_fingers = (4.0 * (input_width / (4.0 * FINGER_MAX)).ceil()).max(4.0) as u32;
    if input_fingers > 64 {
        bail!("the input pair needs {input_fingers} fingers, more than the 64 that tia_input draws");
    }
    let input = Geometry::new(true, input_fingers, input_width / input_fingers as f64, INPUT_L);
    let replica_input = Geometry::split(true, input.width() * UNIT_CURRENT / half, INPUT_L, FINGER_MAX);

    // drive transistor and its copy at X
    let drive_point = tt.nmos.at_gm_id(choice.drive_gm_id, choice.drive_l, 0.9, 0.0)?;
    let (drive, copy) = ratioed(false, id7 / drive_point.current_density(), choice.drive_l, request.x);
    let vgs7 = tt.vgs_for(&drive, id7, Some(drive_point.vgs), 0.0)?;

    // M3 at the V_GS of M7, so that the replica diode sits at M3's drain voltage
    let sink_density = tt.nmos.at(crate::lut::table::Bias { l: SINK_L, vgs: vgs7, vds: vgs7, vsb: 0.0 })?.current_density();
    let sink = Geometry::split(false, half / sink_density, SINK_L, FINGER_MAX);
    let replica_sink = Geometry::split(false, sink.width() * UNIT_CURRENT / half, SINK_L, FINGER_MAX);

    // sensing diode and M10 at K, M11 and the level-shift bias
    let id8 = request.x * id7;
    let sense_point = tt.pmos.at_gm_id(choice.sense_gm_id, SENSE_L, sense_vsd(choice, tt)?, 0.0)?;
    let (sense, feed) = ratioed(true, id8 / sense_point.current_density(), SENSE_L, request.k);
    let shifter_point = tt.nmos.at_gm_id(SHIFTER_GM_ID, SHIFTER_L, 1.0, vgs7)?;
    let shifter = Geometry::split(false, id8 / shifter_point.current_density(), SHIFTER_L, FINGER_MAX);
    let bias_units = 1;
    let level_current = UNIT_CURRENT * bias_units as f64;
    let level_cascode = Geometry::split(false, shifter.width() * level_current / id8, SHIFTER_L, FINGER_MAX);
    let level_drive = Geometry::split(false, drive.width() * level_current / id7, choice.drive_l, FINGER_MAX);

    // M10's cascode: V_SD of M10 equal to that of the diode M8
    let vsg_unit = tt.vgs_for(&mirror, UNIT_CURRENT, None, 0.0)?;
    let vsg_cascode = tt.vgs_for(&mirror_cascode, UNIT_CURRENT, None, vsg_unit)?;
    let vsg8 = tt.vgs_for(&sense, id8, None, 0.0)?;
    let id10 = id7 - request.ib.0;
    let vsg12 = vsg_unit + vsg_cascode - vsg8;
    let feed_cascode_density = tt.pmos.at(crate::lut::table::Bias { l: FEED_CASCODE_L, vgs: vsg12, vds: (vdd - vsg8 - vgs7).max(0.3), vsb: vsg8 })?.current_density();
    let feed_cascode = Geometry::split(true, id10 / feed_cascode_density, FEED_CASCODE_L, FINGER_MAX);

    // fixed bias I_B
    let bias_fingers = (request.ib.0 / UNIT_CURRENT).round().max(1.0) as u32;
    let bias = mirror.scaled(bias_fingers);
    let bias_cascode = mirror_cascode.scaled(bias_fingers);

    // R1 and Rf: code 4 shorts the largest segment
    let step = TRIM_STEP * r_drawn;
    let base = r_drawn - 3.0 * step;
    let mut segments = Vec::new();
    for bit in 0..circuit::TRIM_BITS {
        let r = step * (1u32 << bit) as f64;
        let on = tt.nmos.at(crate::lut::table::Bias { l: SWITCH_L, vgs: vdd - vgs7, vds: 0.05, vsb: vgs7 })?;
        let conductance_per_width = on.get(crate::lut::Quantity::Id) / 0.05 / crate::lut::WIDTH;
        let width = 1.0 / (SWITCH_SHARE * r * conductance_per_width);
        segments.push(Segment { l: rppd(r)?, switch: Some(Geometry::split(false, width, SWITCH_L, FINGER_MAX)) });
    }
    segments.push(Segment { l: rppd(base)?, switch: None });

    let cf = mim_plate(choice.cf);

    Ok(Circuit {
        mirror,
        mirror_cascode,
        pair_unit,
        pair_wide,
        rs,
        startup_load,
        startup_sense,
        startup,
        replica_input,
        replica_sink,
        level_drive,
        level_cascode,
        tail,
        input,
        sink,
        drive,
        copy,
        shifter,
        sense,
        feed,
        feed_cascode,
        bias,
        bias_cascode,
        clamp: Geometry::new(false, CLAMP.0, CLAMP.1, CLAMP.2),
        resistor_width: RESISTOR_WIDTH,
        segments,
        cf,
        tail_units,
        bias_units,
    })
}

/// M8 is a diode, so its V_SD is its V_SG, near 0.8 V
fn sense_vsd(choice: &Choice, tt: &Corners) -> Result<f64> {
    Ok(tt.pmos.at_gm_id(choice.sense_gm_id, SENSE_L, 0.8, 0.0)?.vgs)
}

/// A square MIM plate of capacitance `cf` at typ, or none for zero
pub fn mim_plate(cf: f64) -> Option<(f64, f64)> {
    if cf > 0.0 {
        let side = round_um((cf / MIM_AREA).sqrt().max(MIM_SIDE_MIN));
        Some((side, side))
    } else {
        None
    }
}

fn round_um(value: f64) -> f64 {
    (value * 1e8).round() / 1e8
}

/// MIM capacitance of a plate at a corner's capacitor section
pub fn mim(w: f64, l: f64, cap: &str) -> f64 {
    let scale = match cap {
        "bcs" => 0.9,
        "wcs" => 1.1,
        _ => 1.0,
    };
    scale * (MIM_AREA * w * l + MIM_PERIMETER * 2.0 * (w + l))
}

/// The searched values
pub const INPUT_GM_ID: [f64; 6] = [6.0, 8.0, 10.0, 12.0, 14.0, 16.0];
pub const DRIVE_GM_ID: [f64; 3] = [6.0, 9.0, 12.0];
pub const DRIVE_L: [f64; 3] = [0.45e-6, 0.6e-6, 0.8e-6];
pub const SENSE_GM_ID: [f64; 3] = [6.0, 8.0, 10.0];
pub const CF: [f64; 8] = [0.0, 0.05e-12, 0.1e-12, 0.15e-12, 0.2e-12, 0.3e-12, 0.4e-12, 0.5e-12];

/// One searched point's outcome: a design that meets every target, or what it missed
enum Outcome {
    Met(f64, Choice, Circuit, Vec<Figures>),
    Missed(usize, String),
}

/// Tails below the recovery pulse's 600 uA that the search falls back to, largest first
pub const TAIL_FALLBACK: [f64; 3] = [500e-6, 400e-6, 300e-6];

/// The search: every choice on the grid, drawn from tt and solved at six corners, on all
/// cores. The targets already hold the phase margin, so of the designs that meet them the
/// one with the widest bandwidth at its worst corner is kept, which also helps recovery.
/// The tail is first set so that at tt the pair can steer the whole recovery pulse into
/// one side, and lowered step by step only when no design meets the targets with it.
pub fn size(request: &Request, tables: &Tables, targets: &Targets, jobs: usize) -> Result<Design> {
    request.check()?;
    let mut candidates = 0;
    let mut closest: Option<(usize, String)> = None;
    for tail in std::iter::once(2.0 * RECOVERY_PULSE).chain(TAIL_FALLBACK) {
        let (best, missed, tried) = search(request, tables, targets, jobs, tail);
        candidates += tried;
        if let Some((_, choice, circuit, corners)) = best {
            return Ok(Design { request: *request, targets: *targets, choice, circuit, corners, candidates });
        }
        if let Some((count, text)) = missed {
            if closest.as_ref().is_none_or(|(c, _)| count < *c) {
                closest = Some((count, format!("with a tail of {}, {text}", Current(tail))));
            }
        }
    }
    bail!("no design meets the targets; the closest of {candidates} candidates misses, {}", closest.map(|c| c.1).unwrap_or_default())
}

type Best = Option<(f64, Choice, Circuit, Vec<Figures>)>;

/// Every point of the grid at one tail: the design with the widest worst-corner bandwidth,
/// the failures of the closest miss, and the number of candidates
fn search(request: &Request, tables: &Tables, targets: &Targets, jobs: usize, tail: f64) -> (Best, Option<(usize, String)>, usize) {
    let mut points = Vec::new();
    for input_gm_id in INPUT_GM_ID {
        for drive_gm_id in DRIVE_GM_ID {
            for drive_l in DRIVE_L {
                for sense_gm_id in SENSE_GM_ID {
                    points.push(Choice { tail, input_gm_id, drive_gm_id, drive_l, sense_gm_id, cf: 0.0 });
                }
            }
        }
    }
    let candidates = points.len() * CF.len();
    let outcomes = crate::jobs::in_order(&points, jobs, |choice| search_point(request, choice, tables, targets));
    let mut best: Best = None;
    let mut closest: Option<(usize, String)> = None;
    for outcome in outcomes.into_iter().flatten() {
        match outcome {
            Outcome::Met(bandwidth, choice, circuit, figures) => {
                if best.as_ref().is_none_or(|(b, ..)| bandwidth > *b) {
                    best = Some((bandwidth, choice, circuit, figures));
                }
            }
            Outcome::Missed(count, text) => {
                if closest.as_ref().is_none_or(|(c, _)| count < *c) {
                    closest = Some((count, text));
                }
            }
        }
    }
    (best, closest, candidates)
}

fn search_point(request: &Request, choice: &Choice, tables: &Tables, targets: &Targets) -> Vec<Outcome> {
    let (circuit, solutions) = match evaluate::solved(request, choice, tables) {
        Ok(solved) => solved,
        Err(e) => return vec![Outcome::Missed(usize::MAX, format!("{e:#}"))],
    };

    // the quiescent guards first, since no capacitor mends them
    match evaluate::with_cf(request, &circuit, &solutions, 0.0, tables, targets) {
        Ok((_, figures)) if figures.iter().any(|f| evaluate::quiescent_failures(f, targets)) => {
            let failures: Vec<String> = figures.iter().flat_map(|f| f.failures(targets)).collect();
            return vec![Outcome::Missed(failures.len(), failures.join("; "))];
        }
        Err(e) => return vec![Outcome::Missed(usize::MAX, format!("{e:#}"))],
        Ok(_) => {}
    }
    CF.iter()
        .map(|&cf| match evaluate::with_cf(request, &circuit, &solutions, cf, tables, targets) {
            Ok((drawn, figures)) => {
                let failures: Vec<String> = figures.iter().flat_map(|f| f.failures(targets)).collect();
                if failures.is_empty() {
                    let bandwidth = figures.iter().map(|f| f.bandwidth).fold(f64::INFINITY, f64::min);
                    Outcome::Met(bandwidth, Choice { cf, ..*choice }, drawn, figures)
                } else {
                    Outcome::Missed(failures.len(), failures.join("; "))
                }
            }
            Err(e) => Outcome::Missed(usize::MAX, format!("{e:#}")),
        })
        .collect()
}
