//! One device at one corner: the CSV format, loading, and lookup by interpolation over
//! L, V_SB, V_DS and V_GS, with the inverse lookup at a given g_m/I_D.

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use super::{table_file, Grid, Manifest, Quantity, WIDTH};

const GRID_COLUMNS: [&str; 4] = ["l", "vsb", "vds", "vgs"];

pub fn columns() -> Vec<String> {
    GRID_COLUMNS.iter().map(|c| c.to_string()).chain(Quantity::ALL.iter().map(|q| q.column().to_string())).collect()
}

pub fn units() -> Vec<String> {
    ["m", "V", "V", "V"].iter().map(|u| u.to_string()).chain(Quantity::ALL.iter().map(|q| q.unit().to_string())).collect()
}

/// A bias point: channel length in metres and the three voltages.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub l: f64,
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
}

/// Every saved quantity at one bias point, for the table's width.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub vgs: f64,
    pub values: [f64; 7],
}

impl Point {
    pub fn get(&self, quantity: Quantity) -> f64 {
        self.values[quantity as usize]
    }

    pub fn gm_id(&self) -> f64 {
        self.get(Quantity::Gm) / self.get(Quantity::Id)
    }

    /// Drain current per metre of width
    pub fn current_density(&self) -> f64 {
        self.get(Quantity::Id) / WIDTH
    }

    /// g_m/C_gg in radians per second
    pub fn gm_cgg(&self) -> f64 {
        self.get(Quantity::Gm) / self.get(Quantity::Cgg)
    }
}

#[derive(Clone, Debug)]
pub struct Table {
    pub device: String,
    pub corner: String,
    pub temp: f64,
    pub lengths: Vec<f64>,
    pub vsb: Vec<f64>,
    pub vds: Vec<f64>,
    pub vgs: Vec<f64>,
    /// Ordered by length, V_SB, V_DS and V_GS, V_GS the fastest
    pub values: Vec<[f64; 7]>,
}

/// Where a value falls on an axis: the two neighbouring points and the weight of the upper.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Bracket {
    low: usize,
    high: usize,
    weight: f64,
}

/// `scale` and `unit` only shape the message, such as 1e6 and "um" for a length.
fn bracket(axis: &[f64], x: f64, name: &str, unit: &str, scale: f64) -> Result<Bracket> {
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    let slack = 1e-9 * (first.abs() + last.abs()).max(f64::MIN_POSITIVE);
    if !x.is_finite() || x < first - slack || x > last + slack {
        bail!("{name} = {} {unit} is outside the table's {} to {} {unit}", x * scale, first * scale, last * scale);
    }
    let x = x.clamp(first, last);
    if axis.len() == 1 {
        return Ok(Bracket { low: 0, high: 0, weight: 0.0 });
    }
    // the V_GS and V_DS axes are even, so a guess from the step is at most a point out
    let last_interval = axis.len() - 2;
    let step = (last - first) / (axis.len() - 1) as f64;
    let mut low = (((x - first) / step).floor().max(0.0) as usize).min(last_interval);
    while low < last_interval && axis[low + 1] < x {
        low += 1;
    }
    while low > 0 && axis[low] >= x {
        low -= 1;
    }
    let high = low + 1;
    Ok(Bracket { low, high, weight: (x - axis[low]) / (axis[high] - axis[low]) })
}

impl Table {
    pub fn new(device: &str, corner: &str, temp: f64, grid: &Grid, values: Vec<[f64; 7]>) -> Result<Table> {
        if values.len() != grid.rows() {
            bail!("{device} at {corner}: {} points, expected {}", values.len(), grid.rows());
        }
        Ok(Table {
            device: device.to_string(),
            corner: corner.to_string(),
            temp,
            lengths: grid.lengths.clone(),
            vsb: grid.vsb.clone(),
            vds: grid.vds.values(),
            vgs: grid.vgs.values(),
            values,
        })
    }

    /// Load one table of a folder written by `tilesizer charac`.
    pub fn load(dir: &Path, device: &str, corner: &str) -> Result<Table> {
        let manifest = Manifest::read(dir)?;
        let grid = &manifest.device(device)?.grid;
        let temp = manifest.corner(corner)?.temp;
        let Some(entry) = manifest.tables.iter().find(|t| t.device == device && t.corner == corner) else {
            bail!("{} lists no table of {device} at {corner}", dir.join(super::MANIFEST).display());
        };
        if entry.file != table_file(device, corner) || entry.rows != grid.rows() {
            bail!("{} does not match the grid of {device} in the manifest", entry.file);
        }
        let path = dir.join(&entry.file);
        let text = fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        let values = parse_csv(&text, grid).map_err(|e| anyhow!("{}: {e}", path.display()))?;
        Table::new(device, corner, temp, grid, values)
    }

    fn index(&self, l: usize, s: usize, d: usize, g: usize) -> usize {
        ((l * self.vsb.len() + s) * self.vds.len() + d) * self.vgs.len() + g
    }

    fn brackets(&self, bias: &Bias) -> Result<[Bracket; 4]> {
        Ok([
            bracket(&self.lengths, bias.l, "L", "um", 1e6)?,
            bracket(&self.vsb, bias.vsb, "V_SB", "V", 1.0)?,
            bracket(&self.vds, bias.vds, "V_DS", "V", 1.0)?,
            bracket(&self.vgs, bias.vgs, "V_GS", "V", 1.0)?,
        ])
    }

    /// The values at a bracketed point. Along V_GS and V_SB, I_D, g_m and g_ds are
    /// interpolated in their logarithm where both neighbours are positive, since they vary
    /// exponentially with both in weak inversion, and every other quantity linearly. L and
    /// V_DS are linear.
    fn blend(&self, b: &[Bracket; 4]) -> [f64; 7] {
        let mut out = [0.0; 7];
        for (q, value) in out.iter_mut().enumerate() {
            *value = self.blend_one(b, q);
        }
        out
    }

    fn blend_one(&self, b: &[Bracket; 4], q: usize) -> f64 {
        let [l, s, d, g] = b;
        let mut out = 0.0;
        for corner in 0..4 {
            let (l_upper, d_upper) = (corner & 1 == 1, corner & 2 == 2);
            let weight = (if l_upper { l.weight } else { 1.0 - l.weight }) * (if d_upper { d.weight } else { 1.0 - d.weight });
            if weight == 0.0 {
                continue;
            }
            let (li, di) = (if l_upper { l.high } else { l.low }, if d_upper { d.high } else { d.low });
            let at_vsb = |si: usize| along_log(q, self.values[self.index(li, si, di, g.low)][q], self.values[self.index(li, si, di, g.high)][q], g.weight);
            let value = if s.weight == 0.0 { at_vsb(s.low) } else { along_log(q, at_vsb(s.low), at_vsb(s.high), s.weight) };
            out += weight * value;
        }
        out
    }

    /// One quantity at a bias point, interpolated exactly as `at` does it. The sizing's
    /// solvers ask for the current alone many thousand times.
    pub fn value(&self, bias: Bias, quantity: Quantity) -> Result<f64> {
        let b = self.brackets(&bias)?;
        Ok(self.blend_one(&b, quantity as usize))
    }

    /// Every quantity at a bias point inside the grid.
    pub fn at(&self, bias: Bias) -> Result<Point> {
        let b = self.brackets(&bias)?;
        Ok(Point { vgs: bias.vgs, values: self.blend(&b) })
    }

    /// The point of strong-inversion side whose g_m/I_D is `gm_id`, at a length, V_DS and
    /// V_SB. The V_GS axis is searched downwards from its top, where g_m/I_D is least, to
    /// the first crossing, and a target above the peak of g_m/I_D is an error.
    pub fn at_gm_id(&self, gm_id: f64, l: f64, vds: f64, vsb: f64) -> Result<Point> {
        let mut b = self.brackets(&Bias { l, vgs: self.vgs[0], vds, vsb })?;
        let ratio = |b: &mut [Bracket; 4], g: usize| -> f64 {
            b[3] = Bracket { low: g, high: g, weight: 0.0 };
            let v = self.blend(b);
            v[Quantity::Gm as usize] / v[Quantity::Id as usize]
        };
        if !(gm_id > 0.0) || !gm_id.is_finite() {
            bail!("g_m/I_D of {gm_id} /V cannot be looked up");
        }
        let top = self.vgs.len() - 1;
        let mut upper = ratio(&mut b, top);
        if gm_id < upper {
            bail!(
                "g_m/I_D = {gm_id} /V is below the table's least, {upper:.3} /V at V_GS = {} V, for {} at {}",
                self.vgs[top],
                self.device,
                self.corner
            );
        }
        if gm_id == upper {
            return self.at(Bias { l, vgs: self.vgs[top], vds, vsb });
        }
        let mut greatest = upper;
        for g in (0..top).rev() {
            let lower = ratio(&mut b, g);
            if !(lower.is_finite() && lower > 0.0) || lower < upper {
                break;
            }
            greatest = lower;
            if lower >= gm_id {
                return self.solve_gm_id(gm_id, l, vds, vsb, g);
            }
            upper = lower;
        }
        bail!(
            "g_m/I_D = {gm_id} /V is above the table's greatest, {greatest:.3} /V, for {} at {} (L = {} um, V_DS = {vds} V, V_SB = {vsb} V)",
            self.device,
            self.corner,
            l * 1e6
        )
    }

    /// The V_GS between grid points `g` and `g + 1` whose interpolated g_m/I_D is `gm_id`,
    /// by bisection on the same interpolation that `at` uses, so that the point returned
    /// has that g_m/I_D. g_m/I_D at `g` is at least `gm_id` and at `g + 1` at most.
    fn solve_gm_id(&self, gm_id: f64, l: f64, vds: f64, vsb: f64, g: usize) -> Result<Point> {
        let (mut low, mut high) = (self.vgs[g], self.vgs[g + 1]);
        for _ in 0..100 {
            if high - low < 1e-12 {
                break;
            }
            let middle = 0.5 * (low + high);
            if self.at(Bias { l, vgs: middle, vds, vsb })?.gm_id() >= gm_id {
                low = middle;
            } else {
                high = middle;
            }
        }
        self.at(Bias { l, vgs: 0.5 * (low + high), vds, vsb })
    }

    pub fn to_csv(&self) -> String {
        let mut text = columns().join(",");
        text.push('\n');
        let mut row = self.values.iter();
        for l in &self.lengths {
            for s in &self.vsb {
                for d in &self.vds {
                    for g in &self.vgs {
                        write!(text, "{l:e},{s},{d},{g}").unwrap();
                        for v in row.next().expect("a value for every grid point") {
                            write!(text, ",{v:.6e}").unwrap();
                        }
                        text.push('\n');
                    }
                }
            }
        }
        text
    }
}

/// One quantity between two neighbouring V_GS points, `weight` of the way to `high`.
fn along_log(quantity: usize, low: f64, high: f64, weight: f64) -> f64 {
    let exponential = [Quantity::Id as usize, Quantity::Gm as usize, Quantity::Gds as usize].contains(&quantity);
    if weight == 0.0 {
        low
    } else if exponential && low > 0.0 && high > 0.0 {
        low * (high / low).powf(weight)
    } else {
        low + weight * (high - low)
    }
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1e-12)
}

/// Read the rows of a table and hold each one to its place in the grid.
fn parse_csv(text: &str, grid: &Grid) -> Result<Vec<[f64; 7]>> {
    let mut lines = text.lines();
    let header = lines.next().unwrap_or_default();
    if header != columns().join(",") {
        bail!("line 1: header is '{header}', expected '{}'", columns().join(","));
    }
    let (vds, vgs) = (grid.vds.values(), grid.vgs.values());
    let mut expected = Vec::with_capacity(grid.rows());
    for l in &grid.lengths {
        for s in &grid.vsb {
            for d in &vds {
                for g in &vgs {
                    expected.push([*l, *s, *d, *g]);
                }
            }
        }
    }

    let mut values = Vec::with_capacity(grid.rows());
    for (index, line) in lines.enumerate() {
        let number = index + 2;
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 11 {
            bail!("line {number}: {} fields, expected 11", fields.len());
        }
        let mut row = [0.0; 11];
        for (slot, field) in row.iter_mut().zip(&fields) {
            *slot = match field.trim().parse::<f64>() {
                Ok(v) if v.is_finite() => v,
                _ => bail!("line {number}: '{field}' is not a number"),
            };
        }
        let Some(place) = expected.get(index) else {
            bail!("line {number}: more rows than the grid's {}", expected.len());
        };
        if !place.iter().zip(&row).all(|(a, b)| same(*a, *b)) {
            bail!("line {number}: grid point {:?} where {:?} belongs", &row[..4], place);
        }
        values.push(row[4..].try_into().expect("seven values"));
    }
    if values.len() != expected.len() {
        bail!("{} rows, expected {}", values.len(), expected.len());
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::lut::Axis;

    fn grid() -> Grid {
        Grid {
            lengths: vec![1e-6, 2e-6],
            vsb: vec![0.0, 0.6],
            vds: Axis::span(0.05, 1.05, 0.5).unwrap(),
            vgs: Axis::span(0.0, 1.0, 0.1).unwrap(),
        }
    }

    /// A table whose values are linear in L and V_DS, exponential in V_GS and V_SB for I_D
    /// and g_m and linear in them for the rest, so that interpolation must be exact.
    fn linear() -> Table {
        let g = grid();
        let mut values = Vec::new();
        for l in &g.lengths {
            for s in &g.vsb {
                for d in g.vds.values() {
                    for v in g.vgs.values() {
                        let id = 1e-6 * (v / 0.1).exp() * (1.0 + 0.1 * d) * (-0.2 * s).exp() * (l * 1e6);
                        let gm = 1e-5 * (v / 0.08).exp() * (0.5 * s).exp();
                        values.push([id, gm, d, l * 1e9, *s, 0.5, v]);
                    }
                }
            }
        }
        Table::new("dev", "tt", 27.0, &g, values).unwrap()
    }

    #[test]
    fn one_value_equals_the_whole_point() {
        let table = linear();
        for bias in [Bias { l: 1.5e-6, vgs: 0.73, vds: 0.81, vsb: 0.1 }, Bias { l: 1e-6, vgs: 0.2, vds: 0.05, vsb: 0.0 }] {
            let point = table.at(bias).unwrap();
            for quantity in Quantity::ALL {
                assert_eq!(table.value(bias, quantity).unwrap(), point.get(quantity), "{quantity:?}");
            }
        }
        assert!(table.value(Bias { l: 1e-6, vgs: 9.0, vds: 1.0, vsb: 0.0 }, Quantity::Id).is_err());
    }

    #[test]
    fn grid_points_and_midpoints() {
        let t = linear();
        let p = t.at(Bias { l: 2e-6, vgs: 0.3, vds: 0.55, vsb: 0.6 }).unwrap();
        assert!((p.get(Quantity::Gds) - 0.55).abs() < 1e-12);
        assert!((p.get(Quantity::Cgg) - 2000.0).abs() < 1e-9);
        let p = t.at(Bias { l: 1.5e-6, vgs: 0.35, vds: 0.3, vsb: 0.15 }).unwrap();
        let gm = 1e-5 * (0.35f64 / 0.08).exp() * 0.075f64.exp();
        assert!((p.get(Quantity::Gm) / gm - 1.0).abs() < 1e-12, "{} for {gm}", p.get(Quantity::Gm));
        let id = 1e-6 * 3.5f64.exp() * 1.03 * (-0.03f64).exp() * 1.5;
        assert!((p.get(Quantity::Id) / id - 1.0).abs() < 1e-12, "{} for {id}", p.get(Quantity::Id));
        assert!((p.get(Quantity::Cgg) - 1500.0).abs() < 1e-9);
        assert!((p.get(Quantity::Cgd) - 0.15).abs() < 1e-12);
        assert!((p.get(Quantity::Vdsat) - 0.35).abs() < 1e-12);
    }

    #[test]
    fn logarithm_only_between_positive_neighbours() {
        let id = Quantity::Id as usize;
        assert!((along_log(id, 1e-9, 4e-9, 0.5) - 2e-9).abs() < 1e-21);
        assert!((along_log(Quantity::Gds as usize, 4e-9, 1e-9, 0.5) - 2e-9).abs() < 1e-21);
        // Zero or a negative neighbour, and the linear quantities, in either order
        assert!((along_log(id, 0.0, 4e-9, 0.5) - 2e-9).abs() < 1e-21);
        assert!((along_log(id, 4e-9, -2e-9, 0.5) - 1e-9).abs() < 1e-21);
        assert_eq!(along_log(Quantity::Cgg as usize, 1.0, 4.0, 0.5), 2.5);
        assert_eq!(along_log(Quantity::Vth as usize, 4.0, 1.0, 0.5), 2.5);
        assert_eq!(along_log(id, 0.0, 0.0, 0.0), 0.0);
    }

    #[test]
    fn just_outside_each_edge_is_an_error() {
        let t = linear();
        let inside = Bias { l: 1e-6, vgs: 0.5, vds: 0.55, vsb: 0.0 };
        assert!(t.at(inside).is_ok());
        let cases = [
            (Bias { l: 0.999e-6, ..inside }, "L = 0.999"),
            (Bias { l: 2.001e-6, ..inside }, "L = 2.001"),
            (Bias { vgs: -0.001, ..inside }, "V_GS = -0.001"),
            (Bias { vgs: 1.001, ..inside }, "V_GS = 1.001"),
            (Bias { vds: 0.049, ..inside }, "V_DS = 0.049"),
            (Bias { vds: 1.051, ..inside }, "V_DS = 1.051"),
            (Bias { vsb: -0.001, ..inside }, "V_SB = -0.001"),
            (Bias { vsb: 0.601, ..inside }, "V_SB = 0.601"),
            (Bias { vgs: f64::NAN, ..inside }, "V_GS = NaN"),
        ];
        for (bias, says) in cases {
            let err = t.at(bias).unwrap_err().to_string();
            assert!(err.contains(says) && err.contains("outside"), "'{says}' missing from '{err}'");
        }
        assert!(t.at(Bias { vgs: 1.0, vds: 1.05, ..inside }).is_ok());
    }

    /// g_m/I_D that rises by 10 /V a step to 30 /V at `peak_at` and then falls by 2 /V a step.
    fn peaked(peak_at: usize) -> Table {
        let g = Grid { lengths: vec![1e-6], vsb: vec![0.0], vds: Axis::span(0.05, 0.05, 0.1).unwrap(), vgs: Axis::span(0.0, 1.0, 0.1).unwrap() };
        let values = (0..11)
            .map(|i| {
                let ratio = if i <= peak_at { 30.0 - 10.0 * (peak_at - i) as f64 } else { 30.0 - 2.0 * (i - peak_at) as f64 };
                [1e-6, ratio * 1e-6, 0.0, 1e-15, 0.0, 0.5, 0.1]
            })
            .collect();
        Table::new("dev", "tt", 27.0, &g, values).unwrap()
    }

    #[test]
    fn inverse_takes_the_strong_inversion_side() {
        for peak_at in [2, 4] {
            let t = peaked(peak_at);
            let p = t.at_gm_id(20.0, 1e-6, 0.05, 0.0).unwrap();
            assert!((p.vgs - (peak_at as f64 + 5.0) * 0.1).abs() < 1e-9, "peak at {peak_at}: V_GS {}", p.vgs);
            assert!((p.gm_id() - 20.0).abs() < 1e-9);
            // 27 /V lies between 28 and 26 /V, and g_m is interpolated in its logarithm
            let p = t.at_gm_id(27.0, 1e-6, 0.05, 0.0).unwrap();
            let step = (28.0f64 / 27.0).ln() / (28.0f64 / 26.0).ln();
            assert!((p.vgs - (peak_at as f64 + 1.0 + step) * 0.1).abs() < 1e-9, "{}", p.vgs);
            assert!((p.gm_id() - 27.0).abs() < 1e-9);
        }
    }

    #[test]
    fn inverse_refuses_past_either_end() {
        let t = peaked(2);
        let err = t.at_gm_id(30.01, 1e-6, 0.05, 0.0).unwrap_err().to_string();
        assert!(err.contains("above the table's greatest, 30.000"), "{err}");
        assert!(t.at_gm_id(30.0, 1e-6, 0.05, 0.0).is_ok());
        let err = t.at_gm_id(13.99, 1e-6, 0.05, 0.0).unwrap_err().to_string();
        assert!(err.contains("below the table's least, 14.000"), "{err}");
        assert!((t.at_gm_id(14.0, 1e-6, 0.05, 0.0).unwrap().vgs - 1.0).abs() < 1e-12);
        assert!(t.at_gm_id(f64::NAN, 1e-6, 0.05, 0.0).is_err());
        assert!(t.at_gm_id(-1.0, 1e-6, 0.05, 0.0).is_err());
        assert!(t.at_gm_id(20.0, 3e-6, 0.05, 0.0).unwrap_err().to_string().contains("L = 3 um is outside"));
    }

    #[test]
    fn csv_round_trip() {
        let t = linear();
        let text = t.to_csv();
        assert!(text.starts_with("l,vsb,vds,vgs,id,gm,gds,cgg,cgd,vth,vdsat\n1e-6,0,0.05,0,"), "{}", &text[..80]);
        let back = parse_csv(&text, &grid()).unwrap();
        for (a, b) in back.iter().zip(&t.values) {
            for (x, y) in a.iter().zip(b) {
                assert!((x - y).abs() <= 1e-6 * y.abs());
            }
        }
    }

    #[test]
    fn garbled_csv_names_the_line() {
        let text = linear().to_csv();
        let lines: Vec<&str> = text.lines().collect();
        let with = |n: usize, line: &str| {
            let mut l = lines.clone();
            l[n] = line;
            l.join("\n")
        };
        let cases = [
            (with(0, "l,vsb,vds,vgs,id"), "line 1: header".to_string()),
            (with(3, "1e-6,0,0.05,0.2,1,2,3"), "line 4: 7 fields".to_string()),
            (with(3, "1e-6,0,0.05,0.2,1,2,3,4,5,6,x7"), "line 4: 'x7' is not a number".to_string()),
            (with(3, "1e-6,0,0.05,0.3,1,2,3,4,5,6,7"), "line 4: grid point".to_string()),
            (lines[..lines.len() - 1].join("\n"), "rows, expected".to_string()),
            (format!("{text}{}\n", lines[1]), "more rows than the grid".to_string()),
            (String::new(), "line 1: header".to_string()),
        ];
        for (text, says) in cases {
            let err = parse_csv(&text, &grid()).unwrap_err().to_string();
            assert!(err.contains(&says), "'{says}' missing from '{err}'");
        }
    }
}
