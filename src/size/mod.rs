//! The sizing of `tia`: a request (transimpedance, photodiode capacitance, I_B, X and K)
//! and the characterisation tables become every device of the amplifier and its reference.
//! The reference, the mirrors and the bias lines follow from fixed design rules below. The
//! input pair, the drive transistor, the sensing diode and the compensation capacitor are
//! searched, each candidate solved at all six corners. The clamps across R1 and Rf are then
//! searched for the cores of widest bandwidth, the candidates that meet every target are
//! ranked by their recovery estimate, and the first that passes the proof on the tran and
//! ac benches (`proof`) is the design.

pub mod circuit;
pub mod evaluate;
pub mod proof;
pub mod report;
pub mod solve;

use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Serialize;

use crate::lut::{Manifest, Table};
use crate::model;
use crate::pdk::{self, Corner};
use crate::units::{Capacitance, Current, Resistance};
use circuit::{Cell, Circuit, Clamp, Geometry, Segment, FINGER_MAX};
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
        PAIR_X.fingers(None, self.x)?;
        PAIR_K.fingers(None, self.k)?;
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
/// The clamp of the first designs, two fingers of 10 um at 0.45 um, alone in its stack
pub const CLAMP: Clamp = Clamp { geometry: Geometry { pmos: false, fingers: 2, finger_width: 10e-6, l: 0.45e-6 }, series: 1 };
/// What the search tries for the clamps across R1 and across Rf, each pair on its own: the
/// width of each device, its length and how many stand in series
pub const CLAMP_WIDTHS: [f64; 5] = [5e-6, 10e-6, 20e-6, 40e-6, 80e-6];
pub const CLAMP_LENGTHS: [f64; 2] = [0.45e-6, 1e-6];
pub const CLAMP_SERIES: [u32; 2] = [1, 2];
pub const SWITCH_L: f64 = 0.45e-6;
/// Each trim switch, on at the trim corner with its gate at that corner's supply, has this
/// share of its segment's resistance
pub const SWITCH_SHARE: f64 = 0.25;
/// The corner at which the switches are sized: the slowest NMOS, the highest resistance
/// and the lowest supply, 3.0 V
pub const TRIM_CORNER: &str = "ss_hot";
/// R_s, and the least width of the feedback network's rppd
pub const RESISTOR_WIDTH: f64 = 1e-6;
/// The feedback network's width grows in these steps until its shortest trim segment is
/// at least Rppd.e long
pub const RESISTOR_WIDTH_STEP: f64 = 0.1e-6;
pub const RESISTOR_WIDTH_MAX: f64 = 10e-6;
/// Lengths of rppd legs are drawn on a 10 nm step, so that their middles fall on the grid
pub const RESISTOR_LENGTH_STEP: f64 = 10e-9;
/// The fixed part of each chain is cut into this many equal pieces, so that the four
/// chains can be interleaved about the middle of the array
pub const BASE_PIECES: u32 = 2;
/// The longest straight leg; a longer piece is folded into equal legs
pub const LEG_MAX: f64 = 20e-6;
/// The trim steps by 5% of the drawn value in 3 bits, and the drawn value lies half a step
/// from codes 3 and 4, in the middle of the range: the codes span +17.5% to -17.5%
pub const TRIM_STEP: f64 = 0.05;
/// The two codes on either side of the drawn value; the sizing aims their mean at the
/// request at tt, and the start-up benches hold the upper one
pub const TRIM_MIDDLE: (u32, u32) = (3, 4);
/// The tail is sized so that at tt the pair can steer the whole recovery pulse into one side
pub const RECOVERY_PULSE: f64 = 300e-6;
/// MIM capacitance per area and per perimeter (cornerCAP.lib typ, capacitors_mod.lib)
pub const MIM_AREA: f64 = 1.5e-3;
pub const MIM_PERIMETER: f64 = 40e-12;
/// The least square plate on the 10 nm grid that holds the least MIM area of MIM.f, 1.3 um2
pub const MIM_SIDE_MIN: f64 = 1.15e-6;

/// Wiring allowances of the drawn tia_core, carried in the poles: each input, each x, each
/// output, and each gate line of M8 and M10
pub const WIRING_INPUT: f64 = 100e-15;
pub const WIRING_X: f64 = 60e-15;
pub const WIRING_OUTPUT: f64 = 60e-15;
pub const WIRING_GATE: f64 = 20e-15;
/// Wiring in series with each chain of R1 and Rf in the drawn tia, in ohm: the extracted
/// chains of the default design are 300 to 320 ohm above their pieces and switches, mostly
/// in single via cuts of 9 ohm on the way from tia_fb to the ports of tia_core
pub const WIRING_CHAIN: f64 = 300.0;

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
    pub clamp_r1: Clamp,
    pub clamp_rf: Clamp,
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
    /// the benches' figures of this design on its schematic with the wiring allowances
    pub proof: proof::Proof,
    /// the candidates ranked above it that the benches refused
    pub refused: Vec<Refused>,
}

/// The larger device of a shared row has at most this many fingers
pub const SHARED_FINGERS_MAX: u32 = 64;
/// The drawn ratio of a shared pair may miss the requested one by this share
pub const RATIO_TOLERANCE: f64 = 0.02;

/// Even finger counts of a device and of its copy at `ratio` for one shared row, as
/// (device, copy). Of the pairs with at most SHARED_FINGERS_MAX fingers each, it is the one
/// whose ratio lies nearest the request, with the fewest fingers of the device among equals.
/// With a width `w`, the device's finger, which the copy shares, must lie between
/// circuit::WIDTH_MIN and FINGER_MAX.
pub fn shared_fingers(w: Option<f64>, ratio: f64) -> Option<(u32, u32)> {
    let mut best: Option<(f64, u32, u32)> = None;
    for fingers in (2..=SHARED_FINGERS_MAX).step_by(2) {
        if let Some(w) = w {
            let finger = w / fingers as f64;
            if finger > FINGER_MAX * (1.0 + 1e-9) || finger < circuit::WIDTH_MIN * (1.0 - 1e-9) {
                continue;
            }
        }
        let below = 2 * (ratio * fingers as f64 / 2.0).floor().min(SHARED_FINGERS_MAX as f64) as u32;
        for copied in [below, below + 2] {
            let copied = copied.clamp(2, SHARED_FINGERS_MAX);
            let error = ratio_error(fingers, copied, ratio);
            if best.is_none_or(|(least, ..)| error < least - 1e-9) {
                best = Some((error, fingers, copied));
            }
        }
    }
    best.map(|(_, fingers, copied)| (fingers, copied))
}

/// How far the drawn ratio copied/fingers lies from `ratio`, as a share of it
pub fn ratio_error(fingers: u32, copied: u32, ratio: f64) -> f64 {
    (copied as f64 / (fingers as f64 * ratio) - 1.0).abs()
}

/// A shared pair of a request: the ratio's name, the copy and the device
struct SharedPair {
    ratio: &'static str,
    copy: &'static str,
    device: &'static str,
}

const PAIR_X: SharedPair = SharedPair { ratio: "X", copy: "M9", device: "M7" };
const PAIR_K: SharedPair = SharedPair { ratio: "K", copy: "M10", device: "M8" };

impl SharedPair {
    /// The refusal of a ratio that no pair draws within RATIO_TOLERANCE; `w` names the
    /// device's width where that limited the pairs
    fn refusal(&self, ratio: f64, w: Option<f64>, nearest: Option<(u32, u32)>) -> anyhow::Error {
        let of = w.map_or(String::new(), |w| format!(" of {} um", crate::lut::microns(w)));
        let nearest = match nearest {
            Some((fingers, copied)) => format!(
                "the nearest, {} {copied} and {} {fingers}, gives {:.4}, {:+.1}% from it",
                self.copy,
                self.device,
                copied as f64 / fingers as f64,
                (copied as f64 / (fingers as f64 * ratio) - 1.0) * 100.0
            ),
            None => "no pair fits the finger widths".to_string(),
        };
        anyhow::anyhow!(
            "{} = {ratio} needs {} and {}{of} at even finger counts of one finger width, at most {SHARED_FINGERS_MAX}, for their shared row, within {:.0}% of the ratio; {nearest}",
            self.ratio,
            self.copy,
            self.device,
            RATIO_TOLERANCE * 100.0
        )
    }

    /// The finger counts (device, copy) within RATIO_TOLERANCE of `ratio`
    fn fingers(&self, w: Option<f64>, ratio: f64) -> Result<(u32, u32)> {
        match shared_fingers(w, ratio) {
            Some((fingers, copied)) if ratio_error(fingers, copied, ratio) <= RATIO_TOLERANCE => Ok((fingers, copied)),
            nearest => Err(self.refusal(ratio, w, nearest)),
        }
    }
}

/// A device of width `w` and its copy at `ratio`, both at even finger counts of the same
/// finger width and length, so that they share one row
fn ratioed(pair: &SharedPair, pmos: bool, w: f64, l: f64, ratio: f64) -> Result<(Geometry, Geometry)> {
    let (fingers, copied) = pair.fingers(Some(w), ratio)?;
    let main = Geometry::new(pmos, fingers, w / fingers as f64, l);
    Ok((main, main.scaled(copied)))
}

/// The rppd length of a resistance at tt
fn rppd(r: f64) -> Result<f64> {
    let tt = pdk::CORNERS[0];
    pdk::rppd_length(r, RESISTOR_WIDTH, tt.res, tt.temp)
}

/// The trim steps of R1 and Rf, bit 0 first, and the fixed part, for a drawn value
/// `r_drawn`: with every switch off the chain is 3.5 steps above it, and with every one on
/// 3.5 steps below
pub fn trim_steps(r_drawn: f64) -> Vec<f64> {
    let step = TRIM_STEP * r_drawn;
    let mut steps: Vec<f64> = (0..circuit::TRIM_BITS).map(|bit| step * (1u32 << bit) as f64).collect();
    steps.push(r_drawn - 3.5 * step);
    steps
}

fn on_length_grid(l: f64) -> f64 {
    (l / RESISTOR_LENGTH_STEP).round() * RESISTOR_LENGTH_STEP
}

/// The one rppd width of the feedback network for a drawn value `r_drawn`: from
/// RESISTOR_WIDTH up in steps of RESISTOR_WIDTH_STEP, the first width at which the
/// shortest trim segment, one straight piece at tt, is at least Rppd.e long on the grid
pub fn resistor_width(r_drawn: f64) -> Result<f64> {
    let tt = pdk::CORNERS[0];
    let shortest = trim_steps(r_drawn)[0];
    let steps = ((RESISTOR_WIDTH_MAX - RESISTOR_WIDTH) / RESISTOR_WIDTH_STEP).round() as u32;
    for n in 0..=steps {
        let w = RESISTOR_WIDTH + n as f64 * RESISTOR_WIDTH_STEP;
        let w = (w * 1e9).round() / 1e9;
        if let Ok(l) = pdk::rppd_length(shortest, w, tt.res, tt.temp) {
            if on_length_grid(l) >= pdk::RPPD_L_MIN as f64 * 1e-9 - 1e-12 {
                return Ok(w);
            }
        }
    }
    bail!(
        "the shortest trim step, {} of R1 and Rf, needs an rppd wider than {} um",
        Resistance(shortest),
        crate::geom::um((RESISTOR_WIDTH_MAX * 1e9).round() as i64)
    )
}

/// One segment of resistance `r` at tt and width `w`, cut into `pieces` equal pieces, each
/// folded into the fewest legs of at most LEG_MAX
pub fn cut(r: f64, w: f64, pieces: u32) -> Result<Segment> {
    let tt = pdk::CORNERS[0];
    let piece = r / pieces as f64;
    for bends in 0..64 {
        let l = pdk::rppd_leg_length(piece, w, bends, tt.res, tt.temp)?;
        if l <= LEG_MAX + 1e-12 {
            let l = on_length_grid(l);
            return Ok(Segment { pieces, l, bends, switch: None });
        }
    }
    bail!("a piece of {} at w = {} um needs more than 64 bends", Resistance(piece), crate::geom::um((w * 1e9).round() as i64))
}

/// The trim switches, each sized so that on at the trim corner, with its gate at that
/// corner's supply and its source and drain at `node`, it has SWITCH_SHARE of its
/// segment's resistance at that corner
fn size_switches(segments: &mut [Segment], w: f64, trim: &Corners, node: f64) -> Result<()> {
    let corner = trim.corner;
    let on = trim.nmos.at(crate::lut::table::Bias { l: SWITCH_L, vgs: corner.vdd - node, vds: 0.05, vsb: node })?;
    let conductance_per_width = on.get(crate::lut::Quantity::Id) / 0.05 / crate::lut::WIDTH;
    for segment in segments.iter_mut().take(circuit::TRIM_BITS) {
        let r = segment.resistance(w, corner.res, corner.temp)?;
        let width = 1.0 / (SWITCH_SHARE * r * conductance_per_width);
        segment.switch = Some(Geometry::split(false, width, SWITCH_L, FINGER_MAX));
    }
    Ok(())
}

/// Draws the circuit of one choice from the tt tables, with the trim switches sized at
/// `trim`. `r_drawn` is R1 and Rf between codes 3 and 4.
pub fn draw(request: &Request, choice: &Choice, tt: &Corners, trim: &Corners, r_drawn: f64) -> Result<Circuit> {
    let vdd = tt.corner.vdd;
    let id7 = model::quiescent_drive_current(request.ib, request.x, request.k)?.0;

    // PMOS mirror family: one finger carries UNIT_CURRENT at MIRROR_GM_ID
    let unit_point = tt.pmos.at_gm_id(MIRROR_GM_ID, MIRROR_L, 1.0, 0.0)?;
    let mirror = Geometry::new(true, 1, UNIT_CURRENT / unit_point.current_density(), MIRROR_L);
    let mirror_cascode = mirror;

    // beta multiplier pair in weak inversion, and R_s from the tt tables
    let pair_point = tt.nmos.at_gm_id(PAIR_GM_ID, PAIR_L, 0.6, 0.0)?;
    // MN1 in a multiple of four fingers, so that each of the two rows of the common-centroid
    // array holds the same number of its drain-sharing pairs
    let pair_width = UNIT_CURRENT / pair_point.current_density();
    let pair_fingers = 4 * (pair_width / (4.0 * FINGER_MAX) - 1e-9).ceil().max(1.0) as u32;
    let pair_unit = Geometry::new(false, pair_fingers, pair_width / pair_fingers as f64, PAIR_L);
    let pair_wide = pair_unit.scaled(pair_unit.fingers * PAIR_RATIO);
    let vgs1 = tt.vgs_for(&pair_unit, UNIT_CURRENT, None, 0.0)?;
    let mut rs = 50e-3 / UNIT_CURRENT;
    for _ in 0..20 {
        let vgs2 = tt.vgs_for(&pair_wide, UNIT_CURRENT, Some(1.0), UNIT_CURRENT * rs)?;
        rs = (vgs1 - vgs2) / UNIT_CURRENT;
    }
    let rs = circuit::Resistor { name: "RS".into(), cell: Cell::Iref, plus: "rs".into(), minus: "vss".into(), w: RESISTOR_WIDTH, l: on_length_grid(rppd(rs)?), bends: 0, chain: None, segment: None };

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
    let (drive, copy) = ratioed(&PAIR_X, false, id7 / drive_point.current_density(), choice.drive_l, request.x)?;
    let vgs7 = tt.vgs_for(&drive, id7, Some(drive_point.vgs), 0.0)?;

    // M3 at the V_GS of M7, so that the replica diode sits at M3's drain voltage. M3a and
    // M3b fill common-centroid rows that begin and end on a source, so each has even fingers.
    let sink_density = tt.nmos.at(crate::lut::table::Bias { l: SINK_L, vgs: vgs7, vds: vgs7, vsb: 0.0 })?.current_density();
    let sink = Geometry::split_even(false, half / sink_density, SINK_L, FINGER_MAX);
    let replica_sink = Geometry::split(false, sink.width() * UNIT_CURRENT / half, SINK_L, FINGER_MAX);

    // sensing diode and M10 at K, M11 and the level-shift bias
    let id8 = request.x * id7;
    let sense_point = tt.pmos.at_gm_id(choice.sense_gm_id, SENSE_L, sense_vsd(choice, tt)?, 0.0)?;
    let (sense, feed) = ratioed(&PAIR_K, true, id8 / sense_point.current_density(), SENSE_L, request.k)?;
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

    // R1 and Rf. The trim segments are one straight
    // piece each and the fixed part is cut for the array; the switches sit at the
    // quiescent output voltage of the trim corner, V_GS7 there
    let resistor_width = resistor_width(r_drawn)?;
    let mut segments = Vec::new();
    for (index, r) in trim_steps(r_drawn).into_iter().enumerate() {
        let pieces = if index < circuit::TRIM_BITS { 1 } else { BASE_PIECES };
        segments.push(cut(r, resistor_width, pieces)?);
    }
    let trim_vgs7 = trim.vgs_for(&drive, id7, None, 0.0)?;
    size_switches(&mut segments, resistor_width, trim, trim_vgs7)?;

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
        clamp_r1: choice.clamp_r1,
        clamp_rf: choice.clamp_rf,
        resistor_width,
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
/// C_f steps by 25 fF from 150 to 300 fF, where Q and the second pole of the default
/// request both lie near their targets
pub const CF: [f64; 12] = [0.0, 0.05e-12, 0.1e-12, 0.15e-12, 0.175e-12, 0.2e-12, 0.225e-12, 0.25e-12, 0.275e-12, 0.3e-12, 0.4e-12, 0.5e-12];

/// One searched point's outcome: a design that meets every target, or what it missed
enum Outcome {
    Met(Met),
    Missed(usize, String),
}

/// A design that meets every target, with the quiescent points that it was solved at
struct Met {
    bandwidth: f64,
    choice: Choice,
    circuit: Circuit,
    solutions: Vec<solve::Solution>,
}

/// Tails below the recovery pulse's 600 uA that the search falls back to, largest first
pub const TAIL_FALLBACK: [f64; 3] = [500e-6, 400e-6, 300e-6];
/// The cores (every choice but the clamps, each with its best C_f) of the widest bandwidth
/// that the clamp search starts from
pub const CORES: usize = 6;
/// Candidates proved on the benches, in the order of the recovery estimate, before the
/// request is refused
pub const TRIES: usize = 4;
/// A candidate whose estimate lies less than this above that of the last one kept is one
/// with it to the estimate, and is dropped
pub const ESTIMATE_STEP: f64 = 0.1e-9;

/// A design that meets every target, ranked for the proof
#[derive(Clone, Debug)]
pub struct Candidate {
    pub choice: Choice,
    pub circuit: Circuit,
    pub corners: Vec<Figures>,
    /// the least bandwidth and the longest recovery estimate of the six corners
    pub bandwidth: f64,
    pub recovery: f64,
}

impl Candidate {
    fn new(choice: Choice, circuit: Circuit, corners: Vec<Figures>) -> Candidate {
        let bandwidth = corners.iter().map(|f| f.bandwidth).fold(f64::INFINITY, f64::min);
        let recovery = corners.iter().map(|f| f.recovery.total).fold(0.0, f64::max);
        Candidate { choice, circuit, corners, bandwidth, recovery }
    }
}

/// Every clamp that the search tries for one pair
pub fn clamp_options() -> Vec<Clamp> {
    let mut options = Vec::new();
    for series in CLAMP_SERIES {
        for l in CLAMP_LENGTHS {
            for w in CLAMP_WIDTHS {
                options.push(Clamp { geometry: Geometry::split(false, w, l, FINGER_MAX), series });
            }
        }
    }
    options
}

/// The candidates of a request that meet every target, best recovery estimate first, and
/// the number of designs searched. The tail is first set so that at tt the pair can steer
/// the whole recovery pulse into one side, and lowered step by step only when no design
/// meets the targets with it.
pub fn candidates(request: &Request, tables: &Tables, targets: &Targets, jobs: usize) -> Result<(Vec<Candidate>, usize)> {
    request.check()?;
    let mut searched = 0;
    let mut closest: Option<(usize, String)> = None;
    for tail in std::iter::once(2.0 * RECOVERY_PULSE).chain(TAIL_FALLBACK) {
        let (met, missed, tried) = search(request, tables, targets, jobs, tail);
        searched += tried;
        if !met.is_empty() {
            let (ranked, clamped) = rank(request, tables, targets, jobs, met)?;
            searched += clamped;
            if !ranked.is_empty() {
                return Ok((ranked, searched));
            }
        }
        if let Some((count, text)) = missed {
            if closest.as_ref().is_none_or(|(c, _)| count < *c) {
                closest = Some((count, format!("with a tail of {}, {text}", Current(tail))));
            }
        }
    }
    bail!("no design meets the targets; the closest of {searched} candidates misses, {}", closest.map(|c| c.1).unwrap_or_default())
}

/// The clamp search: the CORES cores of the widest bandwidth, each with every pair of
/// clamps across R1 and Rf, kept where the targets still hold, in the order of the longest
/// recovery estimate of the six corners and then of the widest bandwidth. Of candidates
/// that the estimate cannot tell apart only the first in that order stays.
fn rank(request: &Request, tables: &Tables, targets: &Targets, jobs: usize, met: Vec<Met>) -> Result<(Vec<Candidate>, usize)> {
    let mut cores: Vec<Met> = Vec::new();
    for m in met {
        let core = Choice { cf: 0.0, ..m.choice };
        match cores.iter_mut().find(|c| Choice { cf: 0.0, ..c.choice } == core) {
            Some(kept) if kept.bandwidth >= m.bandwidth => {}
            Some(kept) => *kept = m,
            None => cores.push(m),
        }
    }
    cores.sort_by(|a, b| b.bandwidth.total_cmp(&a.bandwidth));
    cores.truncate(CORES);
    let options = clamp_options();
    let mut points = Vec::new();
    for (index, _) in cores.iter().enumerate() {
        for clamp_r1 in &options {
            for clamp_rf in &options {
                points.push((index, *clamp_r1, *clamp_rf));
            }
        }
    }
    let outcomes = crate::jobs::in_order(&points, jobs, |(index, clamp_r1, clamp_rf)| -> Option<Candidate> {
        let core = &cores[*index];
        let circuit = Circuit { clamp_r1: *clamp_r1, clamp_rf: *clamp_rf, ..core.circuit.clone() };
        let (drawn, figures) = evaluate::with_cf(request, &circuit, &core.solutions, core.choice.cf, tables, targets).ok()?;
        figures.iter().all(|f| f.failures(targets).is_empty()).then(|| Candidate::new(Choice { clamp_r1: *clamp_r1, clamp_rf: *clamp_rf, ..core.choice }, drawn, figures))
    });
    let mut ranked: Vec<Candidate> = outcomes.into_iter().flatten().collect();
    ranked.sort_by(|a, b| a.recovery.total_cmp(&b.recovery).then(b.bandwidth.total_cmp(&a.bandwidth)));
    let mut kept: Vec<Candidate> = Vec::new();
    for candidate in ranked {
        if kept.last().is_none_or(|last| candidate.recovery - last.recovery >= ESTIMATE_STEP) {
            kept.push(candidate);
        }
    }
    Ok((kept, points.len()))
}

/// A candidate that the benches refused, with its estimate and what it missed
#[derive(Clone, Debug, Serialize)]
pub struct Refused {
    pub choice: Choice,
    pub recovery_estimate: f64,
    pub bandwidth_model: f64,
    pub proof: proof::Proof,
    pub misses: String,
}

/// What the proof of the ranked items came to: the first that passed with its proof, or
/// none, with every item tried and its proof in the order tried
pub struct Proved<T> {
    pub passed: Option<(T, proof::Proof)>,
    pub refused: Vec<(T, proof::Proof)>,
}

/// Proves `items` in order, at most `tries` of them, and stops at the first that passes.
/// An error of the prover stops at once, and so does a proof that lacks a corner.
pub fn first_passing<T>(items: Vec<T>, tries: usize, mut prover: impl FnMut(&T, usize) -> Result<proof::Proof>) -> Result<Proved<T>> {
    let mut refused = Vec::new();
    for (index, item) in items.into_iter().take(tries).enumerate() {
        let proof = prover(&item, index)?;
        if proof.corners.len() != pdk::CORNERS.len() || pdk::CORNERS.iter().zip(&proof.corners).any(|(c, p)| c.name != p.corner) {
            bail!("the proof of candidate {} does not hold the six corners in order", index + 1);
        }
        if proof.passed() {
            return Ok(Proved { passed: Some((item, proof)), refused });
        }
        refused.push((item, proof));
    }
    Ok(Proved { passed: None, refused })
}

/// The refused item that came closest, the least sum of shortfalls, the first of equal ones
pub fn closest<T>(refused: &[(T, proof::Proof)]) -> Option<&(T, proof::Proof)> {
    refused.iter().fold(None, |best: Option<&(T, proof::Proof)>, r| if best.is_none_or(|b| r.1.shortfall() < b.1.shortfall()) { Some(r) } else { best })
}

/// The first of `ranked`, at most TRIES of them, that `prover` passes on the benches.
/// An error of the prover stops the sizing. When none passes, the request is refused with
/// what the closest candidate reached.
pub fn prove(request: &Request, targets: &Targets, ranked: Vec<Candidate>, searched: usize, prover: impl FnMut(&Candidate, usize) -> Result<proof::Proof>) -> Result<Design> {
    let proved = first_passing(ranked, TRIES, prover)?;
    let refused: Vec<Refused> = proved
        .refused
        .iter()
        .map(|(candidate, proof)| Refused { choice: candidate.choice, recovery_estimate: candidate.recovery, bandwidth_model: candidate.bandwidth, misses: proof.summary(), proof: proof.clone() })
        .collect();
    if let Some((candidate, proof)) = proved.passed {
        return Ok(Design { request: *request, targets: *targets, choice: candidate.choice, circuit: candidate.circuit, corners: candidate.corners, candidates: searched, proof, refused });
    }
    match closest(&proved.refused) {
        Some((_, proof)) => bail!("no candidate passes the proof on the schematic benches; the closest of the {} tried misses: {}", proved.refused.len(), proof.summary()),
        None => bail!("no candidate to prove"),
    }
}

type Search = (Vec<Met>, Option<(usize, String)>, usize);

/// Every point of the grid at one tail: the designs that meet every target, the failures
/// of the closest miss, and the number of candidates
fn search(request: &Request, tables: &Tables, targets: &Targets, jobs: usize, tail: f64) -> Search {
    let mut points = Vec::new();
    for input_gm_id in INPUT_GM_ID {
        for drive_gm_id in DRIVE_GM_ID {
            for drive_l in DRIVE_L {
                for sense_gm_id in SENSE_GM_ID {
                    points.push(Choice { tail, input_gm_id, drive_gm_id, drive_l, sense_gm_id, cf: 0.0, clamp_r1: CLAMP, clamp_rf: CLAMP });
                }
            }
        }
    }
    let candidates = points.len() * CF.len();
    let outcomes = crate::jobs::in_order(&points, jobs, |choice| search_point(request, choice, tables, targets));
    let mut met = Vec::new();
    let mut closest: Option<(usize, String)> = None;
    for outcome in outcomes.into_iter().flatten() {
        match outcome {
            Outcome::Met(m) => met.push(m),
            Outcome::Missed(count, text) => {
                if closest.as_ref().is_none_or(|(c, _)| count < *c) {
                    closest = Some((count, text));
                }
            }
        }
    }
    (met, closest, candidates)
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
                    Outcome::Met(Met { bandwidth, choice: Choice { cf, ..*choice }, circuit: drawn, solutions: solutions.clone() })
                } else {
                    Outcome::Missed(failures.len(), failures.join("; "))
                }
            }
            Err(e) => Outcome::Missed(usize::MAX, format!("{e:#}")),
        })
        .collect()
}

#[cfg(test)]
mod proof_order_tests {
    use super::proof::{CornerProof, Proof};
    use super::*;

    fn proof(recovery: f64, bandwidth: f64) -> Proof {
        Proof { corners: pdk::CORNERS.iter().map(|c| CornerProof { corner: c.name, recovery, deviation: 0.01, bandwidth, unconverged: Vec::new() }).collect() }
    }

    #[test]
    fn the_first_that_passes_is_kept_and_the_tries_are_counted() {
        // the third passes: two refused before it, and no further item is proved
        let figures = [(40.0, 50.0), (30.0, 29.0), (20.0, 50.0), (10.0, 50.0)];
        let mut proved = Vec::new();
        let outcome = first_passing(vec![0usize, 1, 2, 3], TRIES, |&k, _| {
            proved.push(k);
            Ok(proof(figures[k].0, figures[k].1))
        })
        .unwrap();
        assert_eq!(proved, [0, 1, 2]);
        assert_eq!(outcome.passed.unwrap().0, 2);
        assert_eq!(outcome.refused.iter().map(|r| r.0).collect::<Vec<_>>(), [0, 1]);
    }

    #[test]
    fn none_passes_within_the_tries_and_the_closest_is_named_in_either_order() {
        let mut count = 0;
        let outcome = first_passing((0..10).collect(), TRIES, |_, _| {
            count += 1;
            Ok(proof(50.0, 50.0))
        })
        .unwrap();
        assert_eq!(count, TRIES);
        assert!(outcome.passed.is_none());
        for order in [[(0, 50.0), (1, 37.0)], [(1, 37.0), (0, 50.0)]] {
            let refused: Vec<(u32, Proof)> = order.iter().map(|&(k, r)| (k, proof(r, 50.0))).collect();
            assert_eq!(closest(&refused).unwrap().0, 1);
        }
    }

    #[test]
    fn an_error_or_a_short_proof_stops_at_once() {
        let mut count = 0;
        let err = first_passing(vec![0, 1], TRIES, |_, _| -> Result<Proof> {
            count += 1;
            bail!("tran_outputs: line 3: 'x' is not a number")
        })
        .err()
        .unwrap();
        assert_eq!((count, err.to_string().as_str()), (1, "tran_outputs: line 3: 'x' is not a number"));
        let err = first_passing(vec![0], TRIES, |_, _| Ok(Proof { corners: proof(10.0, 50.0).corners[..5].to_vec() })).err().unwrap();
        assert!(err.to_string().contains("does not hold the six corners"), "{err}");
    }
}

#[cfg(test)]
mod network_tests {
    use super::*;

    /// Every drawn value that a request of the stated range can lead to, from Rf of 1 kohm
    /// (R1 and Rf at least that) to Rf of 20 kohm with a loop gain of 2 (30 kohm)
    fn drawn_values() -> Vec<f64> {
        (0..=200).map(|i| RF_RANGE.0 * (30.0f64).powf(i as f64 / 200.0)).collect()
    }

    #[test]
    fn the_width_gives_every_trim_segment_its_least_length_over_the_range() {
        let tt = pdk::CORNERS[0];
        let mut widest: f64 = 0.0;
        for r in drawn_values() {
            let w = resistor_width(r).unwrap_or_else(|e| panic!("{r} ohm: {e:#}"));
            widest = widest.max(w);
            for (index, step) in trim_steps(r).into_iter().enumerate() {
                let pieces = if index < circuit::TRIM_BITS { 1 } else { BASE_PIECES };
                let segment = cut(step, w, pieces).unwrap_or_else(|e| panic!("{r} ohm, segment {index}: {e:#}"));
                assert!(segment.l >= 0.5e-6 - 1e-12 && segment.l <= LEG_MAX + 1e-12, "{r} ohm, segment {index}: {}", segment.l);
                let drawn = segment.resistance(w, tt.res, tt.temp).unwrap();
                // the 10 nm grid moves a piece by at most 5 nm of its length
                assert!((drawn / step - 1.0).abs() < 0.01, "{r} ohm, segment {index}: {drawn} for {step}");
            }
            // the least width: one step narrower leaves the shortest segment too short
            if w > RESISTOR_WIDTH + 1e-12 {
                let narrower = w - RESISTOR_WIDTH_STEP;
                let short = pdk::rppd_length(trim_steps(r)[0], narrower, tt.res, tt.temp).map(on_length_grid);
                assert!(short.is_err() || short.unwrap() < 0.5e-6, "{r} ohm: {narrower} would do");
            }
        }
        // at 1 kohm the steps of 50 ohm need more than 1 um
        assert!(widest > 2e-6 && widest < 5e-6, "{widest}");
    }

    // The shortest step is 5% of the drawn value. At w = 1 um, 0.5 um of body is
    // 260 * 0.5 / 1.012 = 128.46 ohm and the heads 70 ohm, so the step must reach 198.46 ohm
    // and the drawn value 3969 ohm.
    #[test]
    fn the_width_grows_just_below_its_limit() {
        assert_eq!(resistor_width(3975.0).unwrap(), 1e-6);
        assert_eq!(resistor_width(3960.0).unwrap(), 1.1e-6);
    }

    #[test]
    fn long_pieces_fold_and_cuts_add_pieces() {
        let tt = pdk::CORNERS[0];
        let one = cut(20e3, 1e-6, 1).unwrap();
        assert!(one.bends >= 1 && one.l <= LEG_MAX, "{one:?}");
        assert!((one.resistance(1e-6, tt.res, tt.temp).unwrap() / 20e3 - 1.0).abs() < 1e-3);
        let two = cut(4e3, 1e-6, 2).unwrap();
        assert_eq!((two.pieces, two.bends), (2, 0));
        assert!((two.resistance(1e-6, tt.res, tt.temp).unwrap() / 4e3 - 1.0).abs() < 1e-3);
        // a piece shorter than its heads is refused with rounded values, not a negative length
        let err = cut(50.0, 1e-6, 1).unwrap_err().to_string();
        assert!(err.contains("an rppd of 50 ohm at w = 1 um is no more than its two heads (70 ohm)"), "{err}");
    }
}

#[cfg(test)]
mod shared_tests {
    use super::*;

    #[test]
    fn default_ratios_draw_exact_even_pairs() {
        // M7 of 72.7 um and M8 of 3.25 um, as the default request sizes them
        assert_eq!(shared_fingers(Some(72.7e-6), 0.1), Some((20, 2)));
        assert_eq!(shared_fingers(Some(3.25e-6), 7.0), Some((2, 14)));
        let (drive, copy) = ratioed(&PAIR_X, false, 72.7e-6, 0.6e-6, 0.1).unwrap();
        assert_eq!((drive.fingers, copy.fingers), (20, 2));
        assert_eq!(drive.finger_width, copy.finger_width);
        assert_eq!((drive.l, copy.l), (0.6e-6, 0.6e-6));
        assert!((drive.width() - 72.7e-6).abs() < 0.2e-6, "{drive:?}");
        let (sense, feed) = ratioed(&PAIR_K, true, 3.25e-6, SENSE_L, 7.0).unwrap();
        assert_eq!((sense.fingers, feed.fingers, sense.finger_width, feed.finger_width), (2, 14, 1.63e-6, 1.63e-6));
    }

    #[test]
    fn low_x_and_high_k() {
        assert_eq!(shared_fingers(Some(72.7e-6), 0.05), Some((40, 2)));
        assert_eq!(shared_fingers(Some(3.25e-6), 12.0), Some((2, 24)));
    }

    // 0.12 is 6 of 50 fingers and 7.5 is 30 of 4; 7.7 has no exact pair, so 46 of 6 (7.667,
    // -0.43%) is drawn, nearer than 62 of 8 (+0.65%)
    #[test]
    fn awkward_ratios_take_the_nearest_pair() {
        assert_eq!(shared_fingers(Some(72.7e-6), 0.12), Some((50, 6)));
        assert_eq!(shared_fingers(Some(3.25e-6), 7.5), Some((4, 30)));
        assert_eq!(shared_fingers(Some(3.25e-6), 7.7), Some((6, 46)));
        assert_eq!(PAIR_K.fingers(Some(3.25e-6), 7.7).unwrap(), (6, 46));
        // 0.075: 54 of 4 (-1.2%) is within the tolerance, 26 of 2 (+2.6%) is not
        assert_eq!(PAIR_X.fingers(Some(72.7e-6), 0.075).unwrap(), (54, 4));
        assert!(ratio_error(26, 2, 0.075) > RATIO_TOLERANCE);
    }

    // below 2/64 and above 64/2 only the extreme pair is left, so its error grows
    #[test]
    fn ratio_just_inside_and_past_the_tolerance() {
        for (ratio, pair) in [(0.03125 / 1.0199, (64, 2)), (32.0 / 0.9801, (2, 64))] {
            assert_eq!(PAIR_X.fingers(None, ratio).unwrap(), pair, "{ratio}");
        }
        for ratio in [0.03125 / 1.0201, 32.0 / 0.9799] {
            assert!(PAIR_X.fingers(None, ratio).is_err(), "{ratio}");
        }
    }

    // 1.2 um allows at most 4 fingers of 0.3 um, so 7.7 can only be drawn as 7.5 (-2.6%)
    #[test]
    fn finger_width_limits_the_pairs() {
        assert_eq!(shared_fingers(Some(1.2e-6), 7.7), Some((4, 30)));
        let err = PAIR_K.fingers(Some(1.2e-6), 7.7).unwrap_err().to_string();
        assert_eq!(
            err,
            "K = 7.7 needs M10 and M8 of 1.2 um at even finger counts of one finger width, at most 64, for their shared row, within 2% of the ratio; the nearest, M10 30 and M8 4, gives 7.5000, -2.6% from it"
        );
        // a device wider than 64 fingers of FINGER_MAX has no pair at all
        assert_eq!(shared_fingers(Some(700e-6), 0.1), None);
        assert!(PAIR_X.fingers(Some(700e-6), 0.1).unwrap_err().to_string().ends_with("no pair fits the finger widths"));
    }

    #[test]
    fn ratios_out_of_reach_are_refused_with_the_nearest_pair() {
        let err = PAIR_X.fingers(None, 0.01).unwrap_err().to_string();
        assert_eq!(
            err,
            "X = 0.01 needs M9 and M7 at even finger counts of one finger width, at most 64, for their shared row, within 2% of the ratio; the nearest, M9 2 and M7 64, gives 0.0312, +212.5% from it"
        );
        let err = PAIR_K.fingers(None, 40.0).unwrap_err().to_string();
        assert!(err.ends_with("the nearest, M10 64 and M8 2, gives 32.0000, -20.0% from it"), "{err}");
        assert!(PAIR_K.fingers(None, 32.0).is_ok());
        let request = Request { rf: Resistance(5e3), cpd: Capacitance(5e-12), ib: Current(40e-6), x: 0.01, k: 7.0 };
        assert!(request.check().unwrap_err().to_string().starts_with("X = 0.01 needs M9 and M7"));
        assert!(Request { x: 0.1, ..request }.check().is_ok());
    }
}
