//! Checks of written tables against a second simulation and against device physics: one
//! bias point of each hv device at tt and sf_hot against its own `.op` and small-signal AC
//! run, g_m against the slope of I_D in the table, g_m/I_D in deep weak inversion, and
//! V_th and V_dsat against hand values from the table's own currents.
//! The reference reads terminal currents, not the model's operating-point values, so that
//! a wrong sum of capacitances or a swapped axis shows.

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use anyhow::{bail, Context, Result};

use super::table::Bias;
use super::{microns, Manifest, Quantity, Table, WIDTH};
use crate::check::{Outcome, Report};
use crate::pdk::{self, Corner, Mos};
use crate::spice::{self, Ngspice};

pub const POINT: Bias = Bias { l: 1e-6, vgs: 1.0, vds: 1.5, vsb: 0.0 };
pub const CORNERS: [&str; 2] = ["tt", "sf_hot"];
pub const TOLERANCE: f64 = 0.02;

/// Weak inversion is taken this far below V_th.
pub const WEAK_BELOW_VTH: f64 = 0.3;
/// Bounds of the slope factor n in g_m/I_D = 1/(n U_T)
pub const SLOPE_FACTOR: (f64, f64) = (1.1, 1.8);
/// Largest distance between the table's V_th and the one extrapolated from the peak of g_m
pub const THRESHOLD_SPREAD: f64 = 0.15;
/// Bounds of V_dsat over its square-law value 2 I_D/g_m, which velocity saturation lowers
pub const SATURATION_RATIO: (f64, f64) = (0.5, 1.05);

const AC_FREQUENCY: f64 = 1e6;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reference {
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub cgg: f64,
    pub cgd: f64,
}

/// Two copies of the device at the bias point, one with its gate driven and one with its
/// drain driven, so that one AC run gives g_m, C_gg, g_ds and C_gd from terminal currents.
pub fn reference_deck(device: &Mos, corner: &Corner, bias: &Bias) -> String {
    let mut text = String::new();
    writeln!(
        text,
        "* tilesizer check lut: {} at {}, L = {}u, V_GS = {} V, V_DS = {} V, V_SB = {} V",
        device.name,
        corner.name,
        microns(bias.l),
        bias.vgs,
        bias.vds,
        bias.vsb
    )
    .unwrap();
    writeln!(text, ".lib {} {}", pdk::MOS_CORNER_LIB, corner.mos_section()).unwrap();
    writeln!(text, ".temp {}", corner.temp).unwrap();
    // Node first for the NMOS, ground first for the PMOS, so both see positive magnitudes
    let across = |node: String, pmos: bool| if pmos { format!("0 {node}") } else { format!("{node} 0") };
    for (copy, gate_ac, drain_ac) in [(1, " ac 1", ""), (2, "", " ac 1")] {
        writeln!(text, "vg{copy} {} dc {}{gate_ac}", across(format!("g{copy}"), device.pmos), bias.vgs).unwrap();
        writeln!(text, "vd{copy} {} dc {}{drain_ac}", across(format!("d{copy}"), device.pmos), bias.vds).unwrap();
        writeln!(text, "vb{copy} {} dc {}", across(format!("b{copy}"), !device.pmos), bias.vsb).unwrap();
        writeln!(text, "xm{copy} d{copy} g{copy} 0 b{copy} {} w={}u l={}u ng=1", device.name, microns(WIDTH), microns(bias.l)).unwrap();
    }
    text.push_str(&format!(
        ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let id = -i(vd1)
let point = 1
setscale point
wrdata op.dat id
ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}
let gm = -real(i(vd1))
let gds = -real(i(vd2))
let cgg = -imag(i(vg1)) / (2 * pi * {AC_FREQUENCY})
let cgd = imag(i(vg2)) / (2 * pi * {AC_FREQUENCY})
wrdata ac.dat gm gds cgg cgd
.endc
.end
"
    ));
    text
}

pub fn reference(ngspice: &Ngspice, folder: &Path, device: &Mos, corner: &Corner, bias: &Bias) -> Result<Reference> {
    ngspice.run(folder, &reference_deck(device, corner, bias))?;
    let op = spice::read_wrdata(&folder.join("op.dat"), &["point", "id"], 1)?;
    let ac = spice::read_wrdata(&folder.join("ac.dat"), &["frequency", "gm", "gds", "cgg", "cgd"], 1)?;
    fs::remove_dir_all(folder).with_context(|| format!("cannot remove {}", folder.display()))?;
    Ok(Reference { id: op.rows[0][1], gm: ac.rows[0][1], gds: ac.rows[0][2], cgg: ac.rows[0][3], cgd: ac.rows[0][4] })
}

fn within(value: f64, reference: f64, tolerance: f64) -> bool {
    (value - reference).abs() <= tolerance * reference.abs()
}

fn label(table: &Table) -> String {
    format!("{} at {}", table.device, table.corner)
}

/// I_D, g_m, g_ds, C_gg and C_gd of the table against the reference, each within 2%.
pub fn against_reference(table: &Table, reference: &Reference, bias: &Bias) -> Result<Outcome> {
    let point = table.at(*bias)?;
    let pairs = [
        ("I_D", Quantity::Id, reference.id),
        ("g_m", Quantity::Gm, reference.gm),
        ("g_ds", Quantity::Gds, reference.gds),
        ("C_gg", Quantity::Cgg, reference.cgg),
        ("C_gd", Quantity::Cgd, reference.cgd),
    ];
    let mut detail = label(table);
    let mut passed = true;
    for (name, quantity, value) in pairs {
        let ours = point.get(quantity);
        let ok = within(ours, value, TOLERANCE);
        passed &= ok;
        write!(detail, ", {name} {ours:.4e} against {value:.4e} ({:+.2}%{})", 100.0 * (ours / value - 1.0), if ok { "" } else { " FAIL" }).unwrap();
    }
    Ok(if passed { Outcome::pass("lut_reference", detail) } else { Outcome::fail("lut_reference", detail) })
}

/// g_m against the central difference of I_D over one V_GS step either side.
pub fn against_derivative(table: &Table, bias: &Bias) -> Result<Outcome> {
    let step = table.vgs[1] - table.vgs[0];
    let up = table.at(Bias { vgs: bias.vgs + step, ..*bias })?.get(Quantity::Id);
    let down = table.at(Bias { vgs: bias.vgs - step, ..*bias })?.get(Quantity::Id);
    let slope = (up - down) / (2.0 * step);
    let gm = table.at(*bias)?.get(Quantity::Gm);
    let detail = format!("{}, g_m {gm:.4e} against dI_D/dV_GS {slope:.4e} ({:+.2}%)", label(table), 100.0 * (gm / slope - 1.0));
    Ok(if within(gm, slope, TOLERANCE) { Outcome::pass("lut_derivative", detail) } else { Outcome::fail("lut_derivative", detail) })
}

/// g_m/I_D at V_th - 0.3 V must lie between 1/(1.8 U_T) and 1/(1.1 U_T).
pub fn weak_inversion(table: &Table, bias: &Bias) -> Result<Outcome> {
    let vth = table.at(*bias)?.get(Quantity::Vth);
    let vgs = vth - WEAK_BELOW_VTH;
    let point = table.at(Bias { vgs, ..*bias })?;
    let ut = pdk::thermal_voltage(table.temp);
    let n = 1.0 / (point.gm_id() * ut);
    let (low, high) = SLOPE_FACTOR;
    let detail = format!(
        "{}, g_m/I_D {:.2} /V at V_GS {vgs:.3} V, so n = {n:.3} with U_T {:.2} mV (between {low} and {high})",
        label(table),
        point.gm_id(),
        ut * 1e3
    );
    Ok(if (low..=high).contains(&n) { Outcome::pass("lut_weak_inversion", detail) } else { Outcome::fail("lut_weak_inversion", detail) })
}

/// V_th against the threshold extrapolated from the peak of g_m at the table's lowest V_DS,
/// V_GS - I_D/g_m - V_DS/2, with the table's V_th taken at that V_DS and V_GS. A peak at
/// either end of V_GS decides nothing and fails.
pub fn threshold(table: &Table, bias: &Bias) -> Result<Outcome> {
    let vds = table.vds[0];
    let mut points = Vec::with_capacity(table.vgs.len());
    for &vgs in &table.vgs {
        points.push(table.at(Bias { vgs, vds, ..*bias })?);
    }
    let peak = (0..points.len()).fold(0, |best, i| if points[i].get(Quantity::Gm) > points[best].get(Quantity::Gm) { i } else { best });
    if peak == 0 || peak == points.len() - 1 {
        let detail = format!("{}, g_m at V_DS {vds} V peaks at the end of V_GS ({} V), so no threshold can be extrapolated", label(table), table.vgs[peak]);
        return Ok(Outcome::fail("lut_threshold", detail));
    }
    let point = &points[peak];
    let extrapolated = point.vgs - point.get(Quantity::Id) / point.get(Quantity::Gm) - vds / 2.0;
    let vth = point.get(Quantity::Vth);
    let detail = format!(
        "{}, V_th {vth:.3} V against {extrapolated:.3} V extrapolated from the peak of g_m at V_GS {:.3} V and V_DS {vds} V (within {THRESHOLD_SPREAD} V)",
        label(table),
        point.vgs
    );
    Ok(if (vth - extrapolated).abs() <= THRESHOLD_SPREAD { Outcome::pass("lut_threshold", detail) } else { Outcome::fail("lut_threshold", detail) })
}

/// V_dsat at the point against 2 I_D/g_m.
pub fn saturation(table: &Table, bias: &Bias) -> Result<Outcome> {
    let point = table.at(*bias)?;
    let square_law = 2.0 / point.gm_id();
    let ratio = point.get(Quantity::Vdsat) / square_law;
    let (low, high) = SATURATION_RATIO;
    let detail = format!(
        "{}, V_dsat {:.3} V against 2 I_D/g_m {square_law:.3} V, a ratio of {ratio:.3} (between {low} and {high})",
        label(table),
        point.get(Quantity::Vdsat)
    );
    Ok(if (low..=high).contains(&ratio) { Outcome::pass("lut_saturation", detail) } else { Outcome::fail("lut_saturation", detail) })
}

/// Every check on the tables in `dir`: both hv devices at tt and sf_hot. Every table is
/// loaded before ngspice runs, so a folder that lacks one fails without writing anything.
pub fn run(dir: &Path) -> Result<Report> {
    let manifest = Manifest::read(dir)?;
    let mut tables = Vec::new();
    for device in [pdk::HV_NMOS, pdk::HV_PMOS] {
        let mos = pdk::mos(device)?;
        for corner_name in CORNERS {
            let corner = pdk::corner(corner_name)?;
            let listed = manifest.corner(corner_name)?;
            if listed.section != corner.mos_section() || listed.temp != corner.temp {
                bail!("the tables' corner {corner_name} is {} at {} C, not {} at {} C", listed.section, listed.temp, corner.mos_section(), corner.temp);
            }
            tables.push((mos, corner, Table::load(dir, device, corner_name)?));
        }
    }
    let ngspice = Ngspice::new()?;
    spice::version()?;
    let mut outcomes = Vec::new();
    for (mos, corner, table) in &tables {
        let folder = dir.join("check").join(format!("{}.{}", mos.name, corner.name));
        let reference = reference(&ngspice, &folder, mos, corner, &POINT)?;
        outcomes.push(against_reference(table, &reference, &POINT)?);
        outcomes.push(against_derivative(table, &POINT)?);
        outcomes.push(weak_inversion(table, &POINT)?);
        outcomes.push(threshold(table, &POINT)?);
        outcomes.push(saturation(table, &POINT)?);
    }
    let _ = fs::remove_dir(dir.join("check"));
    Ok(Report { file: dir.to_path_buf(), outcomes })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::lut::{Axis, Grid};

    /// A table at 27 C, V_DS 0.05 to 1.55 V, whose rows over V_GS and V_DS come from `row`.
    fn table_of(row: impl Fn(f64, f64) -> [f64; 7]) -> Table {
        let grid = Grid { lengths: vec![1e-6], vsb: vec![0.0], vds: Axis::span(0.05, 1.55, 0.1).unwrap(), vgs: Axis::span(0.0, 1.2, 0.025).unwrap() };
        let mut values = Vec::new();
        for d in grid.vds.values() {
            for v in grid.vgs.values() {
                values.push(row(v, d));
            }
        }
        Table::new("dev", "tt", 27.0, &grid, values).unwrap()
    }

    /// A table whose I_D and g_m over V_GS come from `law`, alike at every V_DS.
    fn table(law: impl Fn(f64) -> (f64, f64)) -> Table {
        table_of(|v, _| {
            let (id, gm) = law(v);
            [id, gm, 1e-9, 3e-14, 4e-15, 0.6, 0.1]
        })
    }

    /// g_m at V_DS 0.05 V that rises linearly to 1e-4 S at `peak` and falls after it, with
    /// I_D 4e-5 A at the peak, so the extrapolated threshold is peak - 0.425 V. The table's
    /// V_th is `vth` everywhere.
    fn peaked(peak: f64, vth: f64) -> Table {
        table_of(|v, _| {
            let gm = 1e-4 * (1.0 - (v - peak).abs());
            let id = 4e-5 + 1e-4 * (v - peak);
            [id, gm, 1e-9, 3e-14, 4e-15, vth, 0.1]
        })
    }

    #[test]
    fn threshold_just_inside_and_outside() {
        for peak in [0.6, 1.0] {
            let expected = peak - 0.425;
            for (offset, passes) in [(0.0, true), (0.149, true), (-0.149, true), (0.151, false), (-0.151, false)] {
                let outcome = threshold(&peaked(peak, expected + offset), &POINT).unwrap();
                assert_eq!(outcome.passed, passes, "peak {peak}, offset {offset}: {}", outcome.detail);
            }
        }
    }

    #[test]
    fn threshold_without_a_peak_fails() {
        for rising in [true, false] {
            let t = table_of(|v, _| [1e-5 + v * 1e-5, if rising { 1e-5 * (1.0 + v) } else { 1e-5 * (2.0 - v) }, 1e-9, 3e-14, 4e-15, 0.6, 0.1]);
            let outcome = threshold(&t, &POINT).unwrap();
            assert!(!outcome.passed && outcome.detail.contains("peaks at the end"), "{}", outcome.detail);
        }
    }

    #[test]
    fn saturation_just_inside_and_outside() {
        // 2 I_D/g_m is 0.4 V everywhere
        for (vdsat, passes) in [(0.196, false), (0.204, true), (0.3, true), (0.418, true), (0.422, false), (0.8, false)] {
            let t = table_of(|_, _| [1e-5, 5e-5, 1e-9, 3e-14, 4e-15, 0.6, vdsat]);
            let outcome = saturation(&t, &POINT).unwrap();
            assert_eq!(outcome.passed, passes, "V_dsat {vdsat}: {}", outcome.detail);
        }
    }

    /// Weak inversion: I_D = I_0 exp(V_GS/(n U_T)) with its exact g_m
    fn exponential(n: f64) -> Table {
        let nut = n * pdk::thermal_voltage(27.0);
        table(|v| (1e-12 * (v / nut).exp(), 1e-12 * (v / nut).exp() / nut))
    }

    #[test]
    fn slope_factor_just_inside_and_outside() {
        for (n, passes) in [(1.09, false), (1.11, true), (1.45, true), (1.79, true), (1.81, false)] {
            let outcome = weak_inversion(&exponential(n), &POINT).unwrap();
            assert_eq!(outcome.passed, passes, "n = {n}: {}", outcome.detail);
        }
    }

    #[test]
    fn gm_against_the_slope_of_the_current() {
        // A square law, whose central difference is exact, with g_m scaled by `error`
        for (error, passes) in [(1.0, true), (1.019, true), (0.981, true), (1.021, false), (0.979, false)] {
            let law = |v: f64| (1e-4 * (v - 0.5f64).max(0.0).powi(2), 2e-4 * (v - 0.5f64).max(0.0) * error);
            let outcome = against_derivative(&table(law), &POINT).unwrap();
            assert_eq!(outcome.passed, passes, "error {error}: {}", outcome.detail);
        }
    }

    #[test]
    fn reference_just_inside_and_outside_two_percent() {
        let table = exponential(1.45);
        let point = table.at(POINT).unwrap();
        let exact = Reference { id: point.get(Quantity::Id), gm: point.get(Quantity::Gm), gds: 1e-9, cgg: 3e-14, cgd: 4e-15 };
        assert!(against_reference(&table, &exact, &POINT).unwrap().passed);
        for scale in [1.0 / 1.021, 1.0 / 0.979] {
            for field in 0..5 {
                let mut off = exact;
                match field {
                    0 => off.id *= scale,
                    1 => off.gm *= scale,
                    2 => off.gds *= scale,
                    3 => off.cgg *= scale,
                    _ => off.cgd *= scale,
                }
                let outcome = against_reference(&table, &off, &POINT).unwrap();
                assert!(!outcome.passed, "{}", outcome.detail);
            }
        }
        let mut near = exact;
        near.cgg *= 1.0 / 1.019;
        near.cgd *= 1.019;
        assert!(against_reference(&table, &near, &POINT).unwrap().passed);
    }

    #[test]
    fn point_outside_the_table_is_an_error() {
        let table = exponential(1.45);
        assert!(against_derivative(&table, &Bias { vgs: 1.2, ..POINT }).is_err());
        assert!(against_reference(&table, &Reference { id: 1.0, gm: 1.0, gds: 1.0, cgg: 1.0, cgd: 1.0 }, &Bias { vds: 1.6, ..POINT }).is_err());
    }

    #[test]
    fn deck_drives_gate_of_one_copy_and_drain_of_the_other() {
        let nmos = pdk::mos(pdk::HV_NMOS).unwrap();
        let deck = reference_deck(&nmos, &pdk::corner("tt").unwrap(), &POINT);
        assert!(deck.contains("vg1 g1 0 dc 1 ac 1\nvd1 d1 0 dc 1.5\nvb1 0 b1 dc 0\n"), "{deck}");
        assert!(deck.contains("vg2 g2 0 dc 1\nvd2 d2 0 dc 1.5 ac 1\n"), "{deck}");
        let pmos = pdk::mos(pdk::HV_PMOS).unwrap();
        let deck = reference_deck(&pmos, &pdk::corner("sf_hot").unwrap(), &POINT);
        assert!(deck.contains("vg1 0 g1 dc 1 ac 1\nvd1 0 d1 dc 1.5\nvb1 b1 0 dc 0\n"), "{deck}");
        assert!(deck.contains(".lib cornerMOShv.lib mos_sf\n.temp 85\n"), "{deck}");
    }
}
