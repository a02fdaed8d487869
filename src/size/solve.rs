//! The quiescent operating point of the sized circuit at one corner, from that corner's
//! tables. The reference is solved first, then the bias lines, then the amplifier, whose
//! output voltage is the one unknown of the KCL at both outputs. The halves are equal at
//! rest, so half a stands for both.

use std::collections::BTreeMap;

use anyhow::{anyhow, bail, Result};
use serde::Serialize;

use super::circuit::{Circuit, Geometry};
use crate::lut::{table::Bias, Quantity, Table, WIDTH};
use crate::pdk::{self, Corner};
use super::UNIT_CURRENT;

/// Operating point of one device, as magnitudes (V_SG, V_SD and V_BS for the PMOS)
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct Op {
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub cgg: f64,
    pub cgd: f64,
    pub vth: f64,
    pub vdsat: f64,
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
}

/// How far past the top of the V_DS grid a device is extrapolated along its g_ds
const VDS_EXTRAPOLATION: f64 = 0.1;

/// The tables of one corner
pub struct Corners<'a> {
    pub corner: Corner,
    pub nmos: &'a Table,
    pub pmos: &'a Table,
}

impl Corners<'_> {
    fn table(&self, geometry: &Geometry) -> &Table {
        if geometry.pmos {
            self.pmos
        } else {
            self.nmos
        }
    }

    /// The device at its terminal voltages
    pub fn op(&self, geometry: &Geometry, vgs: f64, vds: f64, vsb: f64) -> Result<Op> {
        let table = self.table(geometry);
        let top = *table.vds.last().expect("a table has a V_DS axis");
        let (at, extra) = if vds > top && vds <= top + VDS_EXTRAPOLATION { (top, vds - top) } else { (vds, 0.0) };
        let point = table.at(Bias { l: geometry.l, vgs, vds: at, vsb }).map_err(|e| anyhow!("{} at {}: {e}", geometry.model(), self.corner.name))?;
        let scale = geometry.width() / WIDTH;
        let gds = point.get(Quantity::Gds) * scale;
        Ok(Op {
            id: point.get(Quantity::Id) * scale + gds * extra,
            gm: point.get(Quantity::Gm) * scale,
            gds,
            cgg: point.get(Quantity::Cgg) * scale,
            cgd: point.get(Quantity::Cgd) * scale,
            vth: point.get(Quantity::Vth),
            vdsat: point.get(Quantity::Vdsat),
            vgs,
            vds,
            vsb,
        })
    }

    /// The drain current alone, as in `op`
    pub fn current(&self, geometry: &Geometry, vgs: f64, vds: f64, vsb: f64) -> Result<f64> {
        let table = self.table(geometry);
        let top = *table.vds.last().expect("a table has a V_DS axis");
        let scale = geometry.width() / WIDTH;
        if vds > top && vds <= top + VDS_EXTRAPOLATION {
            return Ok(self.op(geometry, vgs, vds, vsb)?.id);
        }
        let id = table.value(Bias { l: geometry.l, vgs, vds, vsb }, Quantity::Id).map_err(|e| anyhow!("{} at {}: {e}", geometry.model(), self.corner.name))?;
        Ok(id * scale)
    }

    /// The V_GS at which the device carries `id`; a diode when `vds` is None
    pub fn vgs_for(&self, geometry: &Geometry, id: f64, vds: Option<f64>, vsb: f64) -> Result<f64> {
        let table = self.table(geometry);
        let (mut low, mut high) = (table.vgs[0].max(table.vds[0]), *table.vgs.last().expect("a V_GS axis"));
        let current = |vgs: f64| -> Result<f64> { self.current(geometry, vgs, vds.unwrap_or(vgs), vsb) };
        if !(id > 0.0) || current(high)? < id {
            bail!("{} of {:.3} um by {:.3} um cannot carry {:.3e} A at {}", geometry.model(), geometry.width() * 1e6, geometry.l * 1e6, id, self.corner.name);
        }
        let mut shifted = |vgs: f64| -> Result<f64> { Ok((current(vgs)?.max(1e-30) / id).ln()) };
        let (mut f_low, mut f_high) = (shifted(low)?, shifted(high)?);
        if f_low >= 0.0 {
            return Ok(low);
        }
        illinois(&mut low, &mut high, &mut f_low, &mut f_high, 1e-7, &mut shifted)
    }

    /// A source and its cascode in series, with the source's gate at `vgs` below its
    /// source rail, the cascode's gate at `gate` below the rail and the drain at `drain`
    /// below it. Returns both devices; the voltage between them is solved.
    pub fn cascoded(&self, source: &Geometry, cascode: &Geometry, vgs: f64, gate: f64, drain: f64) -> Result<(Op, Op)> {
        let v = self.cascode_node(source, cascode, vgs, gate, drain)?;
        Ok((self.op(source, vgs, v, 0.0)?, self.op(cascode, gate - v, drain - v, v)?))
    }

    /// The current of a source under its cascode, as `cascoded` solves it
    pub fn cascoded_current(&self, source: &Geometry, cascode: &Geometry, vgs: f64, gate: f64, drain: f64) -> Result<f64> {
        let v = self.cascode_node(source, cascode, vgs, gate, drain)?;
        self.current(source, vgs, v, 0.0)
    }

    /// The voltage between a source and its cascode, measured down from the rail
    fn cascode_node(&self, source: &Geometry, cascode: &Geometry, vgs: f64, gate: f64, drain: f64) -> Result<f64> {
        // v is the middle node, measured down from the rail
        let balance = |v: f64| -> Result<f64> {
            let lower = self.current(source, vgs, v, 0.0)?;
            let upper = self.current(cascode, gate - v, drain - v, v)?;
            Ok(lower - upper)
        };
        // the cascode's V_SB is the middle voltage, so it stays on the table's V_SB axis
        let vsb_top = *self.table(cascode).vsb.last().expect("a V_SB axis");
        let (mut low, mut high) = (0.05, (drain - 0.05).min(vsb_top));
        if high <= low || balance(low)? > 0.0 || balance(high)? < 0.0 {
            bail!("no operating point of a cascoded {} with its drain {drain:.3} V from the rail at {}", source.model(), self.corner.name);
        }
        let mut balance = balance;
        let (mut f_low, mut f_high) = (balance(low)?, balance(high)?);
        illinois(&mut low, &mut high, &mut f_low, &mut f_high, 1e-7, &mut balance)
    }
}

/// Bisection on a function that rises through zero between `low` and `high`. An end
/// that falls off the tables is pulled in towards the other until it can be evaluated.
fn rising_root(mut low: f64, mut high: f64, what: &str, mut f: impl FnMut(f64) -> Result<f64>) -> Result<f64> {
    let mut f_high = f(high);
    for _ in 0..40 {
        if f_high.is_ok() {
            break;
        }
        high = low + 0.9 * (high - low);
        f_high = f(high);
    }
    let mut f_low = f(low);
    for _ in 0..40 {
        if f_low.is_ok() {
            break;
        }
        low = high - 0.9 * (high - low);
        f_low = f(low);
    }
    let (mut f_low, mut f_high) = (f_low?, f_high?);
    if !(f_low < 0.0 && f_high > 0.0) {
        bail!("{what} has no solution between {low:.4e} and {high:.4e}");
    }
    let tolerance = 1e-9 * high.abs().max(1e-6);
    illinois(&mut low, &mut high, &mut f_low, &mut f_high, tolerance, &mut f)
}

/// Regula falsi with the Illinois step on a bracket [low, high] with f(low) < 0 < f(high)
fn illinois(low: &mut f64, high: &mut f64, f_low: &mut f64, f_high: &mut f64, tolerance: f64, f: &mut impl FnMut(f64) -> Result<f64>) -> Result<f64> {
    let mut side = 0;
    for _ in 0..200 {
        let mut next = (*low * *f_high - *high * *f_low) / (*f_high - *f_low);
        if !(next > *low && next < *high) {
            next = 0.5 * (*low + *high);
        }
        let value = f(next)?;
        if value < 0.0 {
            *low = next;
            *f_low = value;
            if side == -1 {
                *f_high *= 0.5;
            }
            side = -1;
        } else {
            *high = next;
            *f_high = value;
            if side == 1 {
                *f_low *= 0.5;
            }
            side = 1;
        }
        if *high - *low <= tolerance || value == 0.0 {
            return Ok(next);
        }
    }
    Ok(0.5 * (*low + *high))
}

/// Everything the sizing predicts at one corner
#[derive(Clone, Debug, Serialize)]
pub struct Solution {
    pub corner: &'static str,
    pub vdd: f64,
    pub nodes: BTreeMap<String, f64>,
    /// written with the devices instead
    #[serde(skip_serializing)]
    pub ops: BTreeMap<String, Op>,
    pub rs: f64,
    pub iref: f64,
    pub tail: f64,
    pub delta: f64,
    pub x_eff: f64,
    pub k_eff: f64,
    pub id7: f64,
    pub startup_current: f64,
    pub supply: f64,
}

impl Solution {
    pub fn op(&self, name: &str) -> &Op {
        self.ops.get(name).unwrap_or_else(|| panic!("no operating point of {name}"))
    }

    pub fn node(&self, name: &str) -> f64 {
        self.nodes[name]
    }

    pub fn xk(&self) -> f64 {
        self.x_eff * self.k_eff
    }
}

/// The quiescent point of the circuit at one corner. `r1` is R1 at this corner and trim code.
pub fn solve(circuit: &Circuit, kit: &Corners, r1: f64) -> Result<Solution> {
    let corner = kit.corner;
    let vdd = corner.vdd;
    let mut nodes = BTreeMap::new();
    let mut ops = BTreeMap::new();
    let rs = pdk::rppd_resistance(circuit.rs.w, circuit.rs.l, corner.res, corner.temp)?;

    // beta multiplier: i is the current of the diode side, MP2 and MPC2 into MN2
    let unit = &circuit.mirror;
    let cascode = &circuit.mirror_cascode;
    let reference = |i: f64| -> Result<(f64, f64, f64, f64)> {
        let vsg = kit.vgs_for(unit, i, None, 0.0)?;
        let vsg_cascode = kit.vgs_for(cascode, i, None, vsg)?;
        let vcp = vdd - vsg - vsg_cascode;
        let vgs2 = kit.vgs_for(&circuit.pair_wide, i, Some(vcp - i * rs), i * rs)?;
        let gn = i * rs + vgs2;
        let mirrored = kit.cascoded_current(unit, cascode, vsg, vsg + vsg_cascode, vdd - gn)?;
        let diode = kit.current(&circuit.pair_unit, gn, gn, 0.0)?;
        Ok((diode - mirrored, vsg, vcp, gn))
    };
    // the brackets start near the design's own currents, so that few points fall off the tables
    let iref = rising_root(0.1 * UNIT_CURRENT, 3.0 * UNIT_CURRENT, "the beta multiplier", |i| Ok(reference(i)?.0))?;
    let (_, vsg, vcp, gn) = reference(iref)?;
    let (mp1, mpc1) = kit.cascoded(unit, cascode, vsg, vdd - vcp, vdd - gn)?;
    let gp = vdd - vsg;
    nodes.insert("gp".into(), gp);
    nodes.insert("vcp".into(), vcp);
    nodes.insert("gn".into(), gn);
    nodes.insert("rs".into(), iref * rs);
    ops.insert("MP2".into(), kit.op(unit, vsg, vsg, 0.0)?);
    ops.insert("MPC2".into(), kit.op(cascode, gp - vcp, gp - vcp, vsg)?);
    ops.insert("MN2".into(), kit.op(&circuit.pair_wide, gn - iref * rs, vcp - iref * rs, iref * rs)?);
    ops.insert("MN1".into(), kit.op(&circuit.pair_unit, gn, gn, 0.0)?);
    ops.insert("MP1".into(), mp1);
    ops.insert("MPC1".into(), mpc1);
    nodes.insert("p1".into(), vdd - mp1.vds);

    // tail replica: M5r into the diodes M1r and M3r
    let replica = |i: f64| -> Result<(f64, f64, f64)> {
        let gn3 = kit.vgs_for(&circuit.replica_sink, i, None, 0.0)?;
        let tr = gn3 + kit.vgs_for(&circuit.replica_input, i, None, 0.0)?;
        Ok((i - kit.current(unit, vsg, vdd - tr, 0.0)?, gn3, tr))
    };
    let ireplica = rising_root(0.3 * iref, 3.0 * iref, "the tail replica", |i| Ok(replica(i)?.0))?;
    let (_, gn3, tr) = replica(ireplica)?;
    nodes.insert("gn3".into(), gn3);
    nodes.insert("tr".into(), tr);
    ops.insert("M5r".into(), kit.op(unit, vsg, vdd - tr, 0.0)?);
    ops.insert("M1r".into(), kit.op(&circuit.replica_input, tr - gn3, tr - gn3, 0.0)?);
    ops.insert("M3r".into(), kit.op(&circuit.replica_sink, gn3, gn3, 0.0)?);

    // level-shift bias: MPB into the diodes M11r and M7r. It is not cascoded, because two
    // PMOS and two NMOS would not fit in 3.0 V.
    let bias_unit = unit.scaled(circuit.bias_units);
    let level = |i: f64| -> Result<(f64, f64, f64)> {
        let m7r = kit.vgs_for(&circuit.level_drive, i, None, 0.0)?;
        let vb11 = m7r + kit.vgs_for(&circuit.level_cascode, i, None, m7r)?;
        Ok((i - kit.current(&bias_unit, vsg, vdd - vb11, 0.0)?, m7r, vb11))
    };
    let ilevel = rising_root(0.3 * iref * circuit.bias_units as f64, 3.0 * iref * circuit.bias_units as f64, "the level-shift bias", |i| Ok(level(i)?.0))?;
    let (_, m7r, vb11) = level(ilevel)?;
    let mpb = kit.op(&bias_unit, vsg, vdd - vb11, 0.0)?;
    nodes.insert("m7r".into(), m7r);
    nodes.insert("vb11".into(), vb11);
    ops.insert("MPB".into(), mpb);
    ops.insert("M11r".into(), kit.op(&circuit.level_cascode, vb11 - m7r, vb11 - m7r, m7r)?);
    ops.insert("M7r".into(), kit.op(&circuit.level_drive, m7r, m7r, 0.0)?);

    // start-up: the pull-up, whose gate the running reference raises to vb11, against the
    // sink that the running reference turns on.
    // The sink is in deep triode, below the tables' least V_DS, so the node is taken there.
    let load = &circuit.startup_load;
    let sense = &circuit.startup_sense;
    let least = kit.nmos.vds[0];
    let pulled = kit.op(load, vdd - vb11, vdd - least, 0.0)?;
    if kit.op(sense, gn, least, 0.0)?.id < pulled.id {
        bail!("the start-up sink cannot hold its node low against the pull-up at {}", corner.name);
    }
    let startup_current = pulled.id;
    nodes.insert("ns".into(), least);
    ops.insert("MSP".into(), pulled);
    ops.insert("MSN".into(), Op { id: pulled.id, gm: 0.0, gds: 0.0, cgg: 0.0, cgd: 0.0, vth: 0.0, vdsat: 0.0, vgs: gn, vds: least, vsb: 0.0 });
    ops.insert("MS".into(), Op { id: 0.0, gm: 0.0, gds: 0.0, cgg: 0.0, cgd: 0.0, vth: 0.0, vdsat: 0.0, vgs: least - gn, vds: vcp - gn, vsb: gn });

    let cascode_gate = vdd - vcp;

    // amplifier: for an output voltage, everything else follows; the KCL at the output
    // rises with it as long as X'K' stays below 1
    struct Core {
        residual: f64,
        ops: Vec<(&'static str, Op)>,
        nodes: Vec<(&'static str, f64)>,
        tail: f64,
        delta: f64,
    }
    // the search asks only for the residual, and the full points are read once at the end
    let core = |out: f64, full: bool| -> Result<Core> {
        let mut x = out;
        let mut tail = out + 0.8;
        let (mut i5, mut i1, mut i3, mut vsg1) = (0.0, 0.0, 0.0, 0.8);
        for _ in 0..30 {
            i5 = kit.current(&circuit.tail, vsg, vdd - tail, 0.0)?;
            vsg1 = kit.vgs_for(&circuit.input, i5 / 2.0, Some((tail - x).max(0.05)), 0.0)?;
            let next_tail = out + vsg1;
            i3 = kit.current(&circuit.sink, gn3, x, 0.0)?;
            i1 = kit.current(&circuit.input, vsg1, (tail - x).max(0.05), 0.0)?;
            let next_x = out + (i1 - i3) * r1;
            let moved = (next_tail - tail).abs() + (next_x - x).abs();
            tail = next_tail;
            x = next_x;
            if moved < 1e-7 {
                break;
            }
        }
        let delta = i1 - i3;
        let i7 = kit.current(&circuit.drive, x, out, 0.0)?;
        let i6 = kit.cascoded_current(&circuit.bias, &circuit.bias_cascode, vsg, cascode_gate, vdd - out)?;

        // M9 and M11 in series up to the diode M8
        let sensed = |d9: f64| -> Result<(f64, f64)> {
            let i9 = kit.current(&circuit.copy, x, d9, 0.0)?;
            let vsg8 = kit.vgs_for(&circuit.sense, i9, None, 0.0)?;
            let i11 = kit.current(&circuit.shifter, vb11 - d9, vdd - vsg8 - d9, d9)?;
            Ok((i9 - i11, vsg8))
        };
        let d9_top = (vb11 - 0.05).min(*kit.nmos.vsb.last().expect("a V_SB axis"));
        let d9 = rising_root(0.05, d9_top, "the sensing branch", |v| Ok(sensed(v)?.0))?;
        let vsg8 = sensed(d9)?.1;
        let i10 = kit.cascoded_current(&circuit.feed, &circuit.feed_cascode, vsg8, cascode_gate, vdd - out)?;
        let residual = i7 - i6 - i10 - delta;
        if !full {
            return Ok(Core { residual, ops: Vec::new(), nodes: Vec::new(), tail: i5, delta });
        }
        let (m10, m12) = kit.cascoded(&circuit.feed, &circuit.feed_cascode, vsg8, cascode_gate, vdd - out)?;
        let m5 = kit.op(&circuit.tail, vsg, vdd - tail, 0.0)?;
        let m1 = kit.op(&circuit.input, vsg1, (tail - x).max(0.05), 0.0)?;
        let m3 = kit.op(&circuit.sink, gn3, x, 0.0)?;
        let m7 = kit.op(&circuit.drive, x, out, 0.0)?;
        let (m6, m6c) = kit.cascoded(&circuit.bias, &circuit.bias_cascode, vsg, cascode_gate, vdd - out)?;
        let m9 = kit.op(&circuit.copy, x, d9, 0.0)?;
        let m11 = kit.op(&circuit.shifter, vb11 - d9, vdd - vsg8 - d9, d9)?;
        let m8 = kit.op(&circuit.sense, vsg8, vsg8, 0.0)?;
        Ok(Core {
            residual,
            ops: vec![("M5", m5), ("M1", m1), ("M3", m3), ("M7", m7), ("M6", m6), ("M6c", m6c), ("M9", m9), ("M11", m11), ("M8", m8), ("M10", m10), ("M12", m12)],
            nodes: vec![("tail", tail), ("x", x), ("d9", d9), ("g8", vdd - vsg8), ("m6", vdd - m6.vds), ("m10", vdd - m10.vds)],
            tail: i5,
            delta,
        })
    };
    let out = rising_root(0.45, 1.8, "the quiescent output voltage", |v| Ok(core(v, false)?.residual))?;
    let solved = core(out, true)?;
    nodes.insert("out".into(), out);
    for (name, value) in &solved.nodes {
        nodes.insert(name.to_string(), *value);
    }
    for (name, op) in &solved.ops {
        if *name == "M5" {
            ops.insert(name.to_string(), *op);
        } else {
            ops.insert(format!("{name}a"), *op);
            ops.insert(format!("{name}b"), *op);
        }
    }
    let m7 = ops["M7a"];
    let m9 = ops["M9a"];
    let m8 = ops["M8a"];
    let m10 = ops["M10a"];
    let supply = solved.tail + 2.0 * (ops["M6a"].id + m10.id + m8.id) + iref + mp1.id + startup_current + ireplica + ilevel;
    Ok(Solution {
        corner: corner.name,
        vdd,
        nodes,
        ops,
        rs,
        iref,
        tail: solved.tail,
        delta: solved.delta,
        x_eff: m9.id / m7.id,
        k_eff: m10.id / m8.id,
        id7: m7.id,
        startup_current,
        supply,
    })
}
