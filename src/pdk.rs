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
    fn grid_snaps_down() {
        assert_eq!(on_grid(1003), 1000);
        assert_eq!(on_grid(-3), -5);
    }
}
