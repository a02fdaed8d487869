//! tilesizer: sizing, layout and checks of photodiode preamplifiers on IHP SG13G2.

pub mod check;
pub mod geom;
pub mod jobs;
pub mod layout;
pub mod lef;
pub mod lut;
pub mod model;
pub mod netlist;
pub mod pdk;
pub mod size;
pub mod spice;
pub mod symbol;
pub mod units;
