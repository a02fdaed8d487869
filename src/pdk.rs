//! What tilesizer knows of IHP SG13G2: layers, the design rules that the generators
//! draw to, device names and the place of the kit on this machine. Rule values are in
//! nanometres and carry the names of the kit's layout rules.

use std::env;
use std::path::PathBuf;

use anyhow::{bail, Result};

use crate::geom::Layer;
use crate::units::Resistance;

pub const KIT: &str = "ihp-sg13g2";

pub const GRID: i64 = 5;

// Layers
pub const ACTIV: Layer = Layer::new(1, 0);
pub const GATPOLY: Layer = Layer::new(5, 0);
pub const CONT: Layer = Layer::new(6, 0);
pub const METAL1: Layer = Layer::new(8, 0);
pub const METAL2: Layer = Layer::new(10, 0);
pub const PSD: Layer = Layer::new(14, 0);
pub const VIA1: Layer = Layer::new(19, 0);
pub const VIA2: Layer = Layer::new(29, 0);
pub const METAL3: Layer = Layer::new(30, 0);
pub const VIA3: Layer = Layer::new(49, 0);
pub const METAL4: Layer = Layer::new(50, 0);
pub const SALBLOCK: Layer = Layer::new(28, 0);
pub const NWELL: Layer = Layer::new(31, 0);
pub const THICKGATEOX: Layer = Layer::new(44, 0);
pub const EXTBLOCK: Layer = Layer::new(111, 0);
pub const POLYRES: Layer = Layer::new(128, 0);

/// Pin shapes and label texts of a metal sit on these datatypes.
pub const PIN_DATATYPE: i16 = 2;
pub const TEXT_DATATYPE: i16 = 25;

pub fn pin_layer(metal: Layer) -> Layer {
    Layer::new(metal.number, PIN_DATATYPE)
}

pub fn text_layer(metal: Layer) -> Layer {
    Layer::new(metal.number, TEXT_DATATYPE)
}

// NWell
pub const NWELL_SPACE_OTHER_NET: i64 = 1800; // NW.b1
pub const NWELL_TO_NACTIV_TGO: i64 = 620; // NW.d1

// Activ
pub const ACT_SPACE: i64 = 210; // Act.b

// GatPoly
pub const GAT_SPACE: i64 = 180; // Gat.b
pub const GAT_ENDCAP: i64 = 180; // Gat.c
pub const GAT_TO_ACTIV: i64 = 70; // Gat.d
pub const HV_NMOS_L_MIN: i64 = 450; // Gat.a3
pub const HV_PMOS_L_MIN: i64 = 400; // Gat.a4

// Cont
pub const CONT_SIZE: i64 = 160; // Cnt.a
pub const CONT_SPACE: i64 = 180; // Cnt.b
pub const ACTIV_ENCLOSES_CONT: i64 = 70; // Cnt.c
pub const POLY_ENCLOSES_CONT: i64 = 70; // Cnt.d
pub const POLY_CONT_TO_ACTIV: i64 = 140; // Cnt.e
pub const CONT_TO_GATE: i64 = 110; // Cnt.f

// Metals and vias
pub const METAL1_SPACE: i64 = 180; // M1.b
pub const METAL_ENDCAP: i64 = 50; // M1.c1, V1.c1, Mn.c1
pub const VIA_SIZE: i64 = 190; // V1.a, Vn.a
pub const METAL2_WIDTH_MIN: i64 = 200; // Mn.a
pub const METALN_SPACE: i64 = 210; // Mn.b
/// Metal wider than this needs more space beside a long parallel run (M1.e, Mn.e)
pub const METAL_WIDE: i64 = 300;

// Implants and wells, for devices inside ThickGateOx
pub const PSD_ENCLOSES_PACTIV_NWELL: i64 = 180; // pSD.c
pub const PSD_ENCLOSES_PACTIV_PWELL: i64 = 30; // pSD.c1
pub const PSD_ENCLOSES_HV_GATE: i64 = 400; // pSD.i1
pub const PSD_TO_NACTIV_CONT: i64 = 90; // Cnt.g1
pub const NWELL_ENCLOSES_PACTIV_TGO: i64 = 620; // NW.c1
pub const NWELL_ENCLOSES_TIE_TGO: i64 = 620; // NW.e1
pub const NWELL_TO_SUBSTRATE_TIE_TGO: i64 = 620; // NW.f1
pub const TGO_ENCLOSES_ACTIV: i64 = 270; // TGO.a
pub const PSD_TO_NACTIV: i64 = 180; // pSD.d
pub const PSD_TO_HV_NGATE: i64 = 400; // pSD.j1

// rppd and the layers around it
pub const SAL_ENCLOSES_POLY: i64 = 200; // Sal.c
pub const SAL_SPACE: i64 = 420; // Sal.b
pub const SAL_TO_CONT: i64 = 200; // Rppd.c, both the least and the most
pub const PSD_ENCLOSES_RPPD: i64 = 180; // Rppd.b, pSD.n
pub const EXTB_ENCLOSES_RPPD: i64 = 180; // Rppd.d
pub const EXTB_TO_PSD: i64 = 310; // EXTB.c

// Devices
pub const HV_PMOS: &str = "sg13_hv_pmos";
pub const HV_NMOS: &str = "sg13_hv_nmos";

/// A MOS device of the kit as the characterisation sweeps it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mos {
    pub name: &'static str,
    pub pmos: bool,
    /// Shortest channel that the model covers, in nanometres
    pub l_min: i64,
}

pub const MOS: [Mos; 2] = [
    Mos { name: HV_NMOS, pmos: false, l_min: HV_NMOS_L_MIN },
    Mos { name: HV_PMOS, pmos: true, l_min: HV_PMOS_L_MIN },
];

/// Longest channel that the hv models cover, in nanometres.
pub const MOS_L_MAX: i64 = 10_000;

pub fn mos(name: &str) -> Result<Mos> {
    match MOS.iter().find(|device| device.name == name) {
        Some(device) => Ok(*device),
        None => {
            let known: Vec<&str> = MOS.iter().map(|device| device.name).collect();
            bail!("unknown device '{name}' for {KIT}; known devices are {}", known.join(", "))
        }
    }
}

/// A corner of the specification: the MOS section of cornerMOShv.lib, the supply, the
/// temperature and the sections of cornerRES.lib and cornerCAP.lib.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub process: &'static str,
    pub vdd: f64,
    pub temp: f64,
    pub res: &'static str,
    pub cap: &'static str,
}

impl Corner {
    pub fn mos_section(&self) -> String {
        format!("mos_{}", self.process)
    }

    pub fn res_section(&self) -> String {
        format!("res_{}", self.res)
    }

    pub fn cap_section(&self) -> String {
        format!("cap_{}", self.cap)
    }

    /// The .lib and .temp lines of a deck at this corner
    pub fn deck_lines(&self) -> String {
        format!(
            ".lib {MOS_CORNER_LIB} {}\n.lib {RES_CORNER_LIB} {}\n.lib {CAP_CORNER_LIB} {}\n.temp {}\n",
            self.mos_section(),
            self.res_section(),
            self.cap_section(),
            self.temp
        )
    }
}

pub const MOS_CORNER_LIB: &str = "cornerMOShv.lib";
pub const RES_CORNER_LIB: &str = "cornerRES.lib";
pub const CAP_CORNER_LIB: &str = "cornerCAP.lib";

pub const CORNERS: [Corner; 6] = [
    Corner { name: "tt", process: "tt", vdd: 3.3, temp: 27.0, res: "typ", cap: "typ" },
    Corner { name: "ss_hot", process: "ss", vdd: 3.0, temp: 85.0, res: "wcs", cap: "wcs" },
    Corner { name: "ss_cold", process: "ss", vdd: 3.0, temp: -40.0, res: "wcs", cap: "wcs" },
    Corner { name: "ff_cold", process: "ff", vdd: 3.6, temp: -40.0, res: "bcs", cap: "bcs" },
    Corner { name: "sf_hot", process: "sf", vdd: 3.6, temp: 85.0, res: "bcs", cap: "bcs" },
    Corner { name: "fs_cold", process: "fs", vdd: 3.0, temp: -40.0, res: "wcs", cap: "wcs" },
];

pub fn corner(name: &str) -> Result<Corner> {
    match CORNERS.iter().find(|corner| corner.name == name) {
        Some(corner) => Ok(*corner),
        None => {
            let known: Vec<&str> = CORNERS.iter().map(|corner| corner.name).collect();
            bail!("unknown corner '{name}'; the corners are {}", known.join(", "))
        }
    }
}

/// Thermal energy kT in joules at a temperature in degrees Celsius.
pub fn thermal_energy(temp: f64) -> f64 {
    const BOLTZMANN: f64 = 1.380649e-23;
    BOLTZMANN * (temp + 273.15)
}

/// Thermal voltage kT/q at a temperature in degrees Celsius.
pub fn thermal_voltage(temp: f64) -> f64 {
    const ELEMENTARY_CHARGE: f64 = 1.602176634e-19;
    thermal_energy(temp) / ELEMENTARY_CHARGE
}

/// The kit's folder, from PDK_ROOT.
pub fn kit_root() -> Result<PathBuf> {
    let root = match env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => PathBuf::from(root),
        _ => bail!("PDK_ROOT is not set; point it at the folder that holds {KIT}"),
    };
    let kit = root.join(KIT);
    if !kit.join("libs.tech").is_dir() {
        bail!("PDK_ROOT={} holds no {KIT} kit (no {KIT}/libs.tech)", root.display());
    }
    Ok(kit)
}

/// Only SG13G2 is known; any other name is refused before anything is drawn.
pub fn require_kit(name: &str) -> Result<()> {
    if name != KIT {
        bail!("unknown kit '{name}'; tilesizer knows only {KIT}");
    }
    Ok(())
}

/// Snap down to the manufacturing grid.
pub fn on_grid(nm: i64) -> i64 {
    nm.div_euclid(GRID) * GRID
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn other_kits_are_refused() {
        assert!(require_kit(KIT).is_ok());
        let err = require_kit("nokit").unwrap_err().to_string();
        assert!(err.contains("nokit"), "{err}");
    }

    #[test]
    fn devices_and_corners_by_name() {
        assert!(mos(HV_NMOS).unwrap().l_min == 450 && !mos(HV_NMOS).unwrap().pmos);
        assert!(mos(HV_PMOS).unwrap().pmos);
        let err = mos("sg13_lv_nmos").unwrap_err().to_string();
        assert!(err.contains("sg13_lv_nmos") && err.contains(HV_PMOS), "{err}");
        assert_eq!(corner("sf_hot").unwrap().mos_section(), "mos_sf");
        assert!(corner("tt_hot").unwrap_err().to_string().contains("tt_hot"));
    }

    #[test]
    fn thermal_voltage_at_room_and_hot() {
        assert!((thermal_voltage(27.0) - 0.025865).abs() < 1e-6);
        assert!((thermal_voltage(85.0) - 0.030863).abs() < 1e-6);
    }

    // The corners must stay those of the locked specification
    #[test]
    fn corners_are_the_specification_corners() {
        let path = concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/tia.limits.toml");
        let spec: toml::Table = std::fs::read_to_string(path).unwrap().parse().unwrap();
        let listed = spec["corner"].as_array().expect("the specification lists corners");
        assert_eq!(listed.len(), CORNERS.len());
        for (entry, corner) in listed.iter().zip(CORNERS) {
            assert_eq!(entry["name"].as_str(), Some(corner.name));
            assert_eq!(entry["process"].as_str(), Some(corner.process));
            assert_eq!(entry["temp"].as_integer().map(|t| t as f64), Some(corner.temp), "{}", corner.name);
            assert_eq!(entry["vdd"].as_float(), Some(corner.vdd), "{}", corner.name);
            assert_eq!(entry["res"].as_str(), Some(corner.res), "{}", corner.name);
            assert_eq!(entry["cap"].as_str(), Some(corner.cap), "{}", corner.name);
        }
    }

    #[test]
    fn grid_snaps_down() {
        assert_eq!(on_grid(1003), 1000);
        assert_eq!(on_grid(-3), -5);
    }
}

// rppd, the salicide-blocked p+ poly resistor
pub const RPPD: &str = "rppd";
pub const RPPD_W_MIN: i64 = 500; // Rppd.a
pub const RPPD_L_MIN: i64 = 500; // Rppd.e, rppd_minL of the PCell

// rsh_rppd of cornerRES.lib, in ohm per square
const RPPD_SHEETS: [(&str, f64); 3] = [("typ", 260.0), ("bcs", 234.0), ("wcs", 286.0)];

// Subckt rppd of resistors_mod.lib, in metres
const RPPD_SUBCKT_WIDTH_OFFSET: f64 = 0.006e-6; // weff = w + 0.006e-6
const RPPD_HEAD_LENGTH: f64 = 0.86e-6; // lhead
const RPPD_HEAD_RESISTIVITY: f64 = 35e-6; // rzspec in ohm m, rc = rzspec/w
const RPPD_BEND_KAPPA: f64 = 1.85; // kappa: each bend adds 2/kappa weff + ps to leff
/// Poly space between the legs of a folded rppd: ps of the subckt, its default, Rppd_minPS
pub const RPPD_LEG_SPACE: f64 = 0.18e-6;

// Model res_rppd of resistors_mod.lib
const RPPD_MODEL_WIDTH_OFFSET: f64 = 0.006e-6; // xw = 0.006 um
const RPPD_TC1: f64 = 170e-6; // tc1
const RPPD_TC2: f64 = 0.4e-6; // tc2
const RPPD_HEAD_TC1: f64 = -950e-6; // tc1rc
const RPPD_AREA_CAPACITANCE: f64 = 90e-18; // ca = cax, F/um^2
const RPPD_PERIMETER_CAPACITANCE: f64 = 25e-18; // cp = cpx, F/um

/// Reference temperature of r3_cmc in degrees Celsius. This is the model's own tnom
/// default, and ngspice's `.option tnom` does not reach the OSDI model.
pub const R3_CMC_TNOM: f64 = 27.0;

pub fn rppd_sheet(res: &str) -> Result<f64> {
    match RPPD_SHEETS.iter().find(|(section, _)| *section == res) {
        Some((_, sheet)) => Ok(*sheet),
        None => {
            let known: Vec<&str> = RPPD_SHEETS.iter().map(|(section, _)| *section).collect();
            bail!("unknown resistor section '{res}' of {RES_CORNER_LIB}; the sections are {}", known.join(", "))
        }
    }
}

// Lengths in metres against rules in nanometres, with room for rounding
fn below_rule(metres: f64, rule: i64) -> bool {
    metres.is_nan() || metres * 1e9 < rule as f64 - 1e-6
}

fn require_rppd_width(w: f64) -> Result<()> {
    if below_rule(w, RPPD_W_MIN) {
        bail!("{RPPD} width {:.3} um is below the minimum of {} um (Rppd.a)", w * 1e6, crate::geom::um(RPPD_W_MIN));
    }
    Ok(())
}

/// The subckt widens the drawn width by 0.006 um and the model's xw widens it once more, so
/// the body is 0.012 um wider than drawn. The heads take the drawn width.
fn rppd_body_width(w: f64) -> f64 {
    w + RPPD_SUBCKT_WIDTH_OFFSET + RPPD_MODEL_WIDTH_OFFSET
}

fn rppd_body_factor(temp: f64) -> f64 {
    let delta = temp - R3_CMC_TNOM;
    1.0 + delta * (RPPD_TC1 + delta * RPPD_TC2)
}

/// The two heads of one rppd device of drawn width `w`, in ohms at a temperature in degrees
/// Celsius: rzspec/w at each end, with their own temperature coefficient
pub fn rppd_heads(w: f64, temp: f64) -> f64 {
    2.0 * RPPD_HEAD_RESISTIVITY / w * (1.0 + (temp - R3_CMC_TNOM) * RPPD_HEAD_TC1)
}

/// Effective length in metres of an rppd of drawn width `w` and `bends` bends, each of its
/// bends + 1 legs `l` long and the legs RPPD_LEG_SPACE apart: the subckt's
/// leff = (b + 1) l + (2/kappa weff + ps) b, with weff = w + 0.006 um
pub fn rppd_effective_length(w: f64, l: f64, bends: u32) -> f64 {
    let b = bends as f64;
    (b + 1.0) * l + (2.0 / RPPD_BEND_KAPPA * (w + RPPD_SUBCKT_WIDTH_OFFSET) + RPPD_LEG_SPACE) * b
}

/// DC resistance in ohms between the two terminals of one straight rppd (b = 0) of drawn
/// width `w` and length `l` in metres, at a section of cornerRES.lib and a temperature in
/// degrees Celsius, for a small voltage. At zero bias the depletion term of r3_cmc divides
/// out, and self-heating is off in the subckt (sw_et = 0).
pub fn rppd_resistance(w: f64, l: f64, res: &str, temp: f64) -> Result<f64> {
    rppd_folded_resistance(w, l, 0, res, temp)
}

/// DC resistance of one rppd device with `bends` bends and legs of length `l`: the body of
/// the effective length and the device's two heads, which a fold does not add to
pub fn rppd_folded_resistance(w: f64, l: f64, bends: u32, res: &str, temp: f64) -> Result<f64> {
    let sheet = rppd_sheet(res)?;
    require_rppd_width(w)?;
    if below_rule(l, RPPD_L_MIN) {
        bail!("{RPPD} length {:.3} um is below the minimum of {} um (Rppd.e)", l * 1e6, crate::geom::um(RPPD_L_MIN));
    }
    Ok(sheet * rppd_effective_length(w, l, bends) / rppd_body_width(w) * rppd_body_factor(temp) + rppd_heads(w, temp))
}

/// Drawn length in metres of a straight rppd of width `w` that has the resistance `r`.
pub fn rppd_length(r: f64, w: f64, res: &str, temp: f64) -> Result<f64> {
    rppd_leg_length(r, w, 0, res, temp)
}

/// Length in metres of each leg of an rppd of width `w` with `bends` bends that has the
/// resistance `r`
pub fn rppd_leg_length(r: f64, w: f64, bends: u32, res: &str, temp: f64) -> Result<f64> {
    let sheet = rppd_sheet(res)?;
    require_rppd_width(w)?;
    if !(r > 0.0 && r.is_finite()) {
        bail!("{RPPD} resistance {r} ohm is not a positive value");
    }
    let heads = rppd_heads(w, temp);
    let width = crate::geom::um((w * 1e9).round() as i64);
    if r <= heads {
        bail!("an {RPPD} of {} at w = {width} um is no more than its two heads ({}), so no length gives it", Resistance(r), Resistance(heads));
    }
    let leff = (r - heads) * rppd_body_width(w) / (sheet * rppd_body_factor(temp));
    let l = (leff - (rppd_effective_length(w, 0.0, bends))) / (bends as f64 + 1.0);
    if below_rule(l, RPPD_L_MIN) {
        let folded = if bends > 0 { format!(" with {bends} bends") } else { String::new() };
        bail!(
            "an {RPPD} of {} at w = {width} um{folded} needs a length of {:.2} um, below the minimum of {} um (Rppd.e)",
            Resistance(r),
            l.max(0.0) * 1e6,
            crate::geom::um(RPPD_L_MIN)
        );
    }
    Ok(l)
}

/// Capacitance in farads from the body of an rppd of effective length `l` to bn, from ca and
/// cp of the model at postsim = 0. Each of the two partitions holds half of the area
/// (l + lhead) w and the whole perimeter l + lhead + w. An estimate only.
pub fn rppd_capacitance(w: f64, l: f64) -> f64 {
    let (width, length) = (w * 1e6, (l + RPPD_HEAD_LENGTH) * 1e6);
    RPPD_AREA_CAPACITANCE * length * width + 2.0 * RPPD_PERIMETER_CAPACITANCE * (length + width)
}

/// Local mismatch of a MOS device, as coefficients over the root of the gate area.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mismatch {
    /// Threshold voltage, in V um
    pub vth: f64,
    /// Relative current factor, in um
    pub beta: f64,
}

// delvto_mm and factuo_mm of sg13g2_moshv_mismatch.lib
pub const HV_NMOS_MISMATCH: Mismatch = Mismatch { vth: 0.007, beta: 0.005 };
pub const HV_PMOS_MISMATCH: Mismatch = Mismatch { vth: 0.0045, beta: 0.004 };

/// The kit draws delvto and factuo as agauss(0, coefficient/sqrt(m l w 1e12), 1), and
/// ngspice's agauss divides its second argument by the third, so the coefficient over the
/// root of the area in um^2 is one standard deviation.
pub fn mismatch(device: &str) -> Result<Mismatch> {
    Ok(if mos(device)?.pmos { HV_PMOS_MISMATCH } else { HV_NMOS_MISMATCH })
}

/// Relative standard deviation of the drain current of one device of whole width `w` (over
/// all fingers) and length `l` in metres, biased at `gm_id` in 1/V.
pub fn current_sigma(device: &str, w: f64, l: f64, gm_id: f64) -> Result<f64> {
    let coefficients = mismatch(device)?;
    if !(w > 0.0 && l > 0.0) {
        bail!("{device} needs a positive width and length, not w = {w} and l = {l}");
    }
    let root_area = (w * l * 1e12).sqrt();
    let vth = coefficients.vth / root_area;
    let beta = coefficients.beta / root_area;
    Ok((gm_id * vth).hypot(beta))
}

/// Relative standard deviation of the ratio of the currents of two independent devices.
pub fn ratio_sigma(a: f64, b: f64) -> f64 {
    a.hypot(b)
}

#[cfg(test)]
mod resistor_and_mismatch_tests {
    use super::*;

    #[test]
    fn rppd_sheets_by_section() {
        assert_eq!(rppd_sheet("typ").unwrap(), 260.0);
        assert_eq!(rppd_sheet("bcs").unwrap(), 234.0);
        assert_eq!(rppd_sheet("wcs").unwrap(), 286.0);
        let err = rppd_sheet("nokit").unwrap_err().to_string();
        assert!(err.contains("'nokit'") && err.contains("typ, bcs, wcs"), "{err}");
        assert!(rppd_resistance(1e-6, 20e-6, "nokit", 27.0).unwrap_err().to_string().contains("nokit"));
    }

    // 260 * 20 / (1 + 0.006 + 0.006) + 2 * 35 / 1 = 5138.340 + 70 = 5208.340 ohm
    #[test]
    fn rppd_resistance_by_hand() {
        let r = rppd_resistance(1e-6, 20e-6, "typ", 27.0).unwrap();
        assert!((r - 5208.340).abs() < 1e-3, "{r}");
    }

    #[test]
    fn rppd_length_inverts_resistance() {
        for (w, l, res, temp) in [(1e-6, 20e-6, "typ", 27.0), (0.5e-6, 0.5e-6, "bcs", 85.0), (2e-6, 150e-6, "wcs", -40.0)] {
            let r = rppd_resistance(w, l, res, temp).unwrap();
            let back = rppd_length(r, w, res, temp).unwrap();
            assert!((back / l - 1.0).abs() < 1e-12, "{l} came back as {back}");
        }
    }

    #[test]
    fn leg_length_inverts_folded_resistance() {
        for (w, l, bends, res, temp) in [(1e-6, 17e-6, 1, "typ", 27.0), (3.2e-6, 12e-6, 3, "wcs", 85.0), (0.5e-6, 0.5e-6, 2, "bcs", -40.0)] {
            let r = rppd_folded_resistance(w, l, bends, res, temp).unwrap();
            let back = rppd_leg_length(r, w, bends, res, temp).unwrap();
            assert!((back / l - 1.0).abs() < 1e-12, "{l} came back as {back}");
        }
        let err = rppd_leg_length(300.0, 1e-6, 2, "typ", 27.0).unwrap_err().to_string();
        assert!(err.contains("with 2 bends needs a length of 0.00 um"), "{err}");
    }

    #[test]
    fn rppd_below_minimum_is_refused() {
        let err = rppd_length(100.0, 1e-6, "typ", 27.0).unwrap_err().to_string();
        assert!(err.contains("an rppd of 100 ohm at w = 1 um needs a length of 0.12 um, below the minimum of 0.5 um (Rppd.e)"), "{err}");
        // the heads alone take 70 ohm at w = 1 um: no negative length is printed
        let err = rppd_length(58.85, 1e-6, "typ", 27.0).unwrap_err().to_string();
        assert!(err.contains("an rppd of 58.9 ohm at w = 1 um is no more than its two heads (70 ohm)") && !err.contains('-'), "{err}");
        assert!(rppd_length(0.0, 1e-6, "typ", 27.0).unwrap_err().to_string().contains("not a positive value"));
        assert!(rppd_length(-5e3, 1e-6, "typ", 27.0).is_err());
        assert!(rppd_resistance(1e-6, 0.4e-6, "typ", 27.0).unwrap_err().to_string().contains("Rppd.e"));
        assert!(rppd_resistance(0.4e-6, 20e-6, "typ", 27.0).unwrap_err().to_string().contains("Rppd.a"));
    }

    // One bend at w = 1 um and legs of 10 um: leff = 2 * 10 + 2/1.85 * 1.006 + 0.18 = 21.2676 um,
    // 260 * 21.26757 / 1.012 + 70 = 5534.00 ohm; the fold adds no heads
    #[test]
    fn folded_rppd_by_hand() {
        let leff = rppd_effective_length(1e-6, 10e-6, 1);
        assert!((leff - 21.26757e-6).abs() < 1e-11, "{leff}");
        let r = rppd_folded_resistance(1e-6, 10e-6, 1, "typ", 27.0).unwrap();
        assert!((r - 5534.00).abs() < 0.01, "{r}");
        assert_eq!(rppd_effective_length(1e-6, 10e-6, 0), 10e-6);
        assert!(rppd_folded_resistance(1e-6, 0.4e-6, 3, "typ", 27.0).unwrap_err().to_string().contains("Rppd.e"));
    }

    // heads of 35 ohm um each at 85 C: 70 * (1 - 58 * 950e-6) = 66.143 ohm at w = 1 um
    #[test]
    fn heads_by_hand() {
        assert!((rppd_heads(1e-6, 85.0) - 66.143).abs() < 1e-9);
        assert!((rppd_heads(2e-6, 27.0) - 35.0).abs() < 1e-12);
    }

    // 90e-18 * 20.86 * 1 + 2 * 25e-18 * (20.86 + 1) = 2.9704 fF
    #[test]
    fn rppd_capacitance_by_hand() {
        assert!((rppd_capacitance(1e-6, 20e-6) - 2.9704e-15).abs() < 1e-20);
    }

    // W L = 4 um^2: sqrt((10 * 0.007 / 2)^2 + (0.005 / 2)^2) = sqrt(0.035^2 + 0.0025^2) = 0.0350892
    #[test]
    fn current_sigma_by_hand() {
        let sigma = current_sigma(HV_NMOS, 4e-6, 1e-6, 10.0).unwrap();
        assert!((sigma - 0.0350892).abs() < 1e-7, "{sigma}");
        assert_eq!(mismatch(HV_PMOS).unwrap(), HV_PMOS_MISMATCH);
        assert!(mismatch("nokit").unwrap_err().to_string().contains("nokit"));
        assert!(current_sigma(HV_NMOS, 0.0, 1e-6, 10.0).is_err());
    }

    #[test]
    fn ratio_sigma_either_order() {
        assert!((ratio_sigma(0.03, 0.04) - 0.05).abs() < 1e-15);
        assert!((ratio_sigma(0.04, 0.03) - 0.05).abs() < 1e-15);
    }
}

/// Drain junction parameters of the hv devices' JUNCAP2 model (sg13g2_moshv_parm.lib at
/// its typical multipliers): bottom, STI-edge and gate-edge capacitance at zero bias, their
/// built-in voltages and grading exponents
struct Junction {
    bottom: (f64, f64, f64),
    sti: (f64, f64, f64),
    gate: (f64, f64, f64),
}

const HV_NMOS_JUNCTION: Junction = Junction {
    bottom: (0.85856e-3, 0.74373, 0.27424),
    sti: (2.4557e-11, 1.597, 0.16571),
    gate: (1.3846e-11, 0.6629, 0.1451),
};

const HV_PMOS_JUNCTION: Junction = Junction {
    bottom: (0.8095e-3, 0.72606, 0.33078),
    sti: (4.2583e-11, 0.69819, 0.22409),
    gate: (3.1e-11, 1.199, 0.4474),
};

/// Diffusion lengths of the hv subcircuits: an end diffusion and a shared one
const HV_Z1: f64 = 0.34e-6;
const HV_Z2: f64 = 0.38e-6;

/// Drain-bulk junction capacitance of an hv device of whole width `w` in `fingers`
/// fingers, at a reverse bias `v`, with the drain area and perimeter that the kit's
/// subcircuit gives a schematic device. An estimate for the sizing's pole positions.
pub fn drain_junction(pmos: bool, w: f64, fingers: u32, v: f64) -> f64 {
    let junction = if pmos { &HV_PMOS_JUNCTION } else { &HV_NMOS_JUNCTION };
    let ng = fingers.max(1) as f64;
    let finger = w / ng;
    let (area, perimeter) = if fingers % 2 == 1 {
        let shared = (ng - 1.0) / 2.0;
        (finger * (HV_Z1 + shared * HV_Z2), 2.0 * (finger * (shared + 1.0) + HV_Z1 + shared * HV_Z2))
    } else {
        (finger * HV_Z2 / 2.0 * ng, (finger + HV_Z2) * ng)
    };
    let graded = |(c, vbi, p): (f64, f64, f64), size: f64| c * size * (1.0 + v.max(0.0) / vbi).powf(-p);
    graded(junction.bottom, area) + graded(junction.sti, perimeter) + graded(junction.gate, w)
}

#[cfg(test)]
mod junction_tests {
    use super::*;

    // One NMOS finger of 10 um at zero bias: 3.4 um2 of bottom (2.92 fF), 20.68 um of STI
    // edge (0.508 fF) and 10 um of gate edge (0.138 fF)
    #[test]
    fn one_finger_at_zero_bias() {
        let c = drain_junction(false, 10e-6, 1, 0.0);
        assert!((c - 3.566e-15).abs() < 0.01e-15, "{c:e}");
    }

    #[test]
    fn shared_drains_and_reverse_bias_lower_it() {
        let single = drain_junction(true, 20e-6, 1, 1.0);
        let shared = drain_junction(true, 20e-6, 2, 1.0);
        assert!(shared < single, "{shared:e} {single:e}");
        assert!(drain_junction(true, 20e-6, 2, 2.0) < shared);
    }
}

// Upper metals and the MIM capacitor cap_cmim
pub const VIA4: Layer = Layer::new(66, 0);
pub const METAL5: Layer = Layer::new(67, 0);
pub const TOPVIA1: Layer = Layer::new(125, 0);
pub const TOPMETAL1: Layer = Layer::new(126, 0);
pub const TOPMETAL2: Layer = Layer::new(134, 0);
pub const MIM: Layer = Layer::new(36, 0);
pub const VMIM: Layer = Layer::new(129, 0);

pub const CMIM: &str = "cap_cmim";
pub const VIA_SPACE: i64 = 220; // Vn.b, V4.b, in arrays of up to 3 rows or 3 columns
pub const METALN_SPACE_WIDE: i64 = 240; // Mn.e, M5.e
pub const TOPVIA1_SIZE: i64 = 420; // TV1.a
pub const TOPVIA1_SPACE: i64 = 420; // TV1.b
pub const METAL5_ENCLOSES_TOPVIA1: i64 = 100; // TV1.c
pub const TOPMETAL1_ENCLOSES_TOPVIA1: i64 = 420; // TV1.d
pub const TOPMETAL1_WIDTH_MIN: i64 = 1640; // TM1.a
pub const MIM_SIDE_MIN: i64 = 1140; // MIM.a
pub const METAL5_ENCLOSES_MIM: i64 = 600; // MIM.c
pub const MIM_ENCLOSES_VMIM: i64 = 360; // MIM.d
/// Least and greatest MIM area in nm^2 (MIM.f, MIM.g)
pub const MIM_AREA_MIN: i128 = 1_300_000;
pub const MIM_AREA_MAX: i128 = 5_625_000_000;
/// Vmim has no size or space rule of its own in the deck; the cuts take TopVia1's size
/// and the space that the kit's cmim PCell draws
pub const VMIM_SIZE: i64 = TOPVIA1_SIZE;
pub const VMIM_SPACE: i64 = 840;
