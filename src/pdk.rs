//! What tilesizer knows of IHP SG13G2: layers, the design rules that the generators
//! draw to, device names and the place of the kit on this machine. Rule values are in
//! nanometres and carry the names of the kit's layout rules.

use std::env;
use std::path::PathBuf;

use anyhow::{bail, Result};

use crate::geom::Layer;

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
pub const NWELL: Layer = Layer::new(31, 0);
pub const THICKGATEOX: Layer = Layer::new(44, 0);

/// Pin shapes and label texts of a metal sit on these datatypes.
pub const PIN_DATATYPE: i16 = 2;
pub const TEXT_DATATYPE: i16 = 25;

pub fn pin_layer(metal: Layer) -> Layer {
    Layer::new(metal.number, PIN_DATATYPE)
}

pub fn text_layer(metal: Layer) -> Layer {
    Layer::new(metal.number, TEXT_DATATYPE)
}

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

// Implants and wells, for devices inside ThickGateOx
pub const PSD_ENCLOSES_PACTIV_NWELL: i64 = 180; // pSD.c
pub const PSD_ENCLOSES_PACTIV_PWELL: i64 = 30; // pSD.c1
pub const PSD_ENCLOSES_HV_GATE: i64 = 400; // pSD.i1
pub const PSD_TO_NACTIV_CONT: i64 = 90; // Cnt.g1
pub const NWELL_ENCLOSES_PACTIV_TGO: i64 = 620; // NW.c1
pub const NWELL_ENCLOSES_TIE_TGO: i64 = 620; // NW.e1
pub const NWELL_TO_SUBSTRATE_TIE_TGO: i64 = 620; // NW.f1
pub const TGO_ENCLOSES_ACTIV: i64 = 270; // TGO.a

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

/// A corner of the specification: the MOS section of cornerMOShv.lib and the temperature.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub process: &'static str,
    pub temp: f64,
}

impl Corner {
    pub fn mos_section(&self) -> String {
        format!("mos_{}", self.process)
    }
}

pub const MOS_CORNER_LIB: &str = "cornerMOShv.lib";

pub const CORNERS: [Corner; 6] = [
    Corner { name: "tt", process: "tt", temp: 27.0 },
    Corner { name: "ss_hot", process: "ss", temp: 85.0 },
    Corner { name: "ss_cold", process: "ss", temp: -40.0 },
    Corner { name: "ff_cold", process: "ff", temp: -40.0 },
    Corner { name: "sf_hot", process: "sf", temp: 85.0 },
    Corner { name: "fs_cold", process: "fs", temp: -40.0 },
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

/// Thermal voltage kT/q at a temperature in degrees Celsius.
pub fn thermal_voltage(temp: f64) -> f64 {
    const K_OVER_Q: f64 = 1.380649e-23 / 1.602176634e-19;
    K_OVER_Q * (temp + 273.15)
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
        }
    }

    #[test]
    fn grid_snaps_down() {
        assert_eq!(on_grid(1003), 1000);
        assert_eq!(on_grid(-3), -5);
    }
}
