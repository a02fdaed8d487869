//! The stability and supply checks: the phase margin and supply current that the sizing
//! predicted, against the loop and dc benches that `tilesizer size tia` rendered, run on
//! the schematic or on the extracted block. The sizing gives two margins, the conservative
//! one of its targets (G_m = g_m7) and the one that it expects on the bench, so the bench
//! must lie within the tolerance of the second and not below the first. It gives both for
//! the schematic and for the drawn block with its wiring allowances. Every bench run gets a
//! folder of its own, and anything that cannot be read or run is an error, so that a check
//! that did not run is never taken for a pass.

use std::path::Path;

use anyhow::{anyhow, bail, Result};

use crate::pdk;
use crate::spice::{self, Ngspice};

/// Loaded phase margin on the loop bench against the expected one, in degrees
pub const MARGIN_TOLERANCE: f64 = 5.0;
/// Supply current on the dc bench against the prediction, relative
pub const SUPPLY_TOLERANCE: f64 = 0.10;
/// ngspice runs at once, because the machine is shared
pub const JOBS: usize = 2;

/// The loop bench's margin with the 0.5 pF loads on the outputs
pub const MARGIN: &str = "pm_deg_load1";
/// The dc bench's supply current in mA, reference included
pub const SUPPLY: &str = "idd_ma";

#[derive(serde::Deserialize)]
struct DesignFile {
    corners: Vec<DesignCorner>,
}

#[derive(serde::Deserialize)]
struct DesignCorner {
    corner: String,
    phase_margin: f64,
    phase_margin_expected: f64,
    phase_margin_schematic: f64,
    phase_margin_expected_schematic: f64,
    solution: DesignSolution,
}

#[derive(serde::Deserialize)]
struct DesignSolution {
    supply: f64,
}

/// The netlist that a bench runs on
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum View {
    /// the sized schematic, with no wiring
    Schematic,
    /// tia_core and iref extracted from the layout, which the sizing's wiring allowances stand for
    Extracted,
}

impl View {
    pub fn name(self) -> &'static str {
        match self {
            View::Schematic => "schematic",
            View::Extracted => "extracted",
        }
    }
}

/// What the sizing predicted at one corner
#[derive(Clone, Debug, PartialEq)]
pub struct Prediction {
    pub corner: String,
    /// degrees, the conservative one of the targets and the expected one, with the wiring
    /// allowances
    pub phase_margin: f64,
    pub phase_margin_expected: f64,
    /// degrees, both without the allowances
    pub phase_margin_schematic: f64,
    pub phase_margin_expected_schematic: f64,
    /// amperes
    pub supply: f64,
}

impl Prediction {
    /// The expected and the conservative margin of a view
    pub fn margins(&self, view: View) -> (f64, f64) {
        match view {
            View::Schematic => (self.phase_margin_expected_schematic, self.phase_margin_schematic),
            View::Extracted => (self.phase_margin_expected, self.phase_margin),
        }
    }
}

/// The corners of a design file's text
pub fn predictions(text: &str) -> Result<Vec<Prediction>> {
    let file: DesignFile = serde_json::from_str(text).map_err(|e| anyhow!("not a design file: {e}"))?;
    let mut predictions: Vec<Prediction> = Vec::new();
    for corner in file.corners {
        if predictions.iter().any(|p| p.corner == corner.corner) {
            bail!("corner {} is listed twice", corner.corner);
        }
        predictions.push(Prediction {
            corner: corner.corner,
            phase_margin: corner.phase_margin,
            phase_margin_expected: corner.phase_margin_expected,
            phase_margin_schematic: corner.phase_margin_schematic,
            phase_margin_expected_schematic: corner.phase_margin_expected_schematic,
            supply: corner.solution.supply,
        });
    }
    Ok(predictions)
}

pub fn prediction<'a>(predictions: &'a [Prediction], corner: &str) -> Result<&'a Prediction> {
    predictions.iter().find(|p| p.corner == corner).ok_or_else(|| anyhow!("no {corner} corner"))
}

fn read_design(path: &Path) -> Result<Vec<Prediction>> {
    let text = std::fs::read_to_string(path).map_err(|e| anyhow!("cannot read {}: {e}; run tilesizer size tia first", path.display()))?;
    predictions(&text).map_err(|e| anyhow!("{}: {e}", path.display()))
}

/// The one value that a bench log prints under `name`
pub fn measured(log: &str, name: &str) -> Result<f64> {
    spice::printed(log, name)?.ok_or_else(|| anyhow!("the bench printed no {name} line"))
}

/// The loaded phase margin at tt, expected, conservative and on the loop bench, in degrees
#[derive(Clone, Debug, PartialEq)]
pub struct Stability {
    pub view: View,
    pub predicted: f64,
    pub conservative: f64,
    pub measured: f64,
}

impl Stability {
    pub fn new(view: View, predicted: f64, conservative: f64, measured: f64) -> Result<Self> {
        if !(predicted.is_finite() && conservative.is_finite() && measured.is_finite()) {
            bail!("phase margins of {predicted} deg expected, {conservative} deg conservative and {measured} deg measured cannot be compared");
        }
        Ok(Stability { view, predicted, conservative, measured })
    }

    /// The comparison of a bench run on `view` with the sizing's figures of that view
    pub fn of(view: View, tt: &Prediction, measured: f64) -> Result<Self> {
        let (predicted, conservative) = tt.margins(view);
        Stability::new(view, predicted, conservative, measured)
    }

    pub fn difference(&self) -> f64 {
        self.measured - self.predicted
    }

    pub fn within(&self) -> bool {
        self.difference().abs() <= MARGIN_TOLERANCE
    }

    /// The conservative margin of the targets is a bound, which the bench must not fall below
    pub fn bounded(&self) -> bool {
        self.measured >= self.conservative
    }

    pub fn passed(&self) -> bool {
        self.within() && self.bounded()
    }

    pub fn lines(&self) -> Vec<String> {
        let verdict = if self.within() { "within" } else { "more than" };
        let bound = if self.bounded() { "not below" } else { "below" };
        let allowances = match self.view {
            View::Schematic => "without",
            View::Extracted => "with",
        };
        vec![
            format!(
                "stability: tt phase margin {:.1} deg on the loop bench of the {} netlist with the loads, against {:.1} deg expected {allowances} the wiring allowances ({:+.1} deg), {verdict} {MARGIN_TOLERANCE:.0} deg",
                self.measured,
                self.view.name(),
                self.predicted,
                self.difference()
            ),
            format!("stability: {bound} the {:.1} deg that the sizing's targets give {allowances} the allowances, with G_m = g_m7", self.conservative),
        ]
    }
}

/// The supply current of one corner, predicted and on the dc bench, in amperes
#[derive(Clone, Debug, PartialEq)]
pub struct CornerSupply {
    pub corner: String,
    pub predicted: f64,
    pub measured: f64,
}

impl CornerSupply {
    pub fn error(&self) -> f64 {
        self.measured / self.predicted - 1.0
    }

    pub fn passed(&self) -> bool {
        self.error().abs() <= SUPPLY_TOLERANCE
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Supply {
    pub corners: Vec<CornerSupply>,
}

impl Supply {
    pub fn new(corners: Vec<CornerSupply>) -> Result<Self> {
        if corners.is_empty() {
            bail!("no corner to compare");
        }
        for c in &corners {
            if !(c.predicted > 0.0 && c.predicted.is_finite()) {
                bail!("{}: predicted supply current of {:e} A cannot be compared", c.corner, c.predicted);
            }
            if !c.measured.is_finite() {
                bail!("{}: measured supply current of {} A cannot be compared", c.corner, c.measured);
            }
        }
        Ok(Supply { corners })
    }

    /// The corner furthest from its prediction, the first of equals
    pub fn worst(&self) -> &CornerSupply {
        self.corners.iter().reduce(|worst, c| if c.error().abs() > worst.error().abs() { c } else { worst }).expect("at least one corner")
    }

    pub fn failures(&self) -> usize {
        self.corners.iter().filter(|c| !c.passed()).count()
    }

    pub fn passed(&self) -> bool {
        self.failures() == 0
    }

    pub fn lines(&self) -> Vec<String> {
        let mut lines: Vec<String> = self
            .corners
            .iter()
            .map(|c| {
                format!(
                    "supply: {:<8} {:.3} mA on the dc bench against {:.3} mA predicted ({:+.1}%){}",
                    c.corner,
                    c.measured * 1e3,
                    c.predicted * 1e3,
                    c.error() * 100.0,
                    if c.passed() { String::new() } else { format!(", more than {:.0}% apart", SUPPLY_TOLERANCE * 100.0) }
                )
            })
            .collect();
        let worst = self.worst();
        lines.push(format!(
            "supply: worst corner {} at {:+.1}%, {} of {} corners more than {:.0}% apart",
            worst.corner,
            worst.error() * 100.0,
            self.failures(),
            self.corners.len(),
            SUPPLY_TOLERANCE * 100.0
        ));
        lines
    }
}

/// The subcircuits that the loop bench instantiates
pub const LOOP_SUBCIRCUITS: [&str; 2] = ["tia_core", "iref"];

/// The first of `names` that no `.subckt` line of a netlist defines
pub fn missing_subcircuit<'a>(netlist: &str, names: &[&'a str]) -> Option<&'a str> {
    let defined: Vec<String> = netlist
        .lines()
        .map(|line| line.trim().to_ascii_lowercase())
        .filter(|line| line.starts_with(".subckt"))
        .filter_map(|line| line.split_whitespace().nth(1).map(str::to_string))
        .collect();
    names.iter().copied().find(|name| !defined.iter().any(|d| d == &name.to_ascii_lowercase()))
}

/// Runs the loop bench beside `design` on `netlist`, a netlist of `view`, at tt in `folder`
pub fn stability(netlist: &Path, view: View, design: &Path, folder: &Path) -> Result<Stability> {
    let predictions = read_design(design)?;
    let tt = prediction(&predictions, "tt").map_err(|e| anyhow!("{}: {e}", design.display()))?;
    let deck = design.parent().unwrap_or(Path::new(".")).join("benches/loop.sp");
    // a netlist that cannot be read is left to the bench, which names it
    if let Ok(text) = std::fs::read_to_string(netlist) {
        if let Some(name) = missing_subcircuit(&text, &LOOP_SUBCIRCUITS) {
            bail!("{} defines no subcircuit {name}, which the loop bench needs with {}", netlist.display(), LOOP_SUBCIRCUITS.join(" and "));
        }
    }
    let ngspice = Ngspice::new()?;
    let log = spice::run_bench(&ngspice, folder, &deck, netlist, &pdk::corner("tt")?)?;
    let margin = measured(&log, MARGIN).map_err(|e| anyhow!("{}: {e}", folder.join(spice::LOG).display()))?;
    Stability::of(view, tt, margin)
}

/// Runs the dc bench beside `design` on `netlist` at the six corners, each in a folder of
/// its own below `folder`
pub fn supply(netlist: &Path, design: &Path, folder: &Path) -> Result<Supply> {
    let predictions = read_design(design)?;
    let predicted = pdk::CORNERS
        .iter()
        .map(|corner| prediction(&predictions, corner.name).map(|p| p.supply).map_err(|e| anyhow!("{}: {e}", design.display())))
        .collect::<Result<Vec<f64>>>()?;

    let deck = design.parent().unwrap_or(Path::new(".")).join("benches/dc.sp");
    let ngspice = Ngspice::new()?;
    let results = crate::jobs::in_order(&pdk::CORNERS, JOBS, |corner| {
        let run = folder.join(corner.name);
        let log = spice::run_bench(&ngspice, &run, &deck, netlist, corner)?;
        measured(&log, SUPPLY).map_err(|e| anyhow!("{}: {e}", run.join(spice::LOG).display()))
    });
    let mut corners = Vec::new();
    for ((corner, predicted), result) in pdk::CORNERS.iter().zip(predicted).zip(results) {
        let milliamperes = result.map_err(|e| anyhow!("dc bench at {}: {e:#}", corner.name))?;
        corners.push(CornerSupply { corner: corner.name.to_string(), predicted, measured: milliamperes * 1e-3 });
    }
    Supply::new(corners)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn design(corners: &[(&str, f64, f64)]) -> String {
        let listed: Vec<String> = corners
            .iter()
            .map(|(name, margin, supply)| {
                format!(
                    r#"{{"corner": "{name}", "phase_margin": {margin}, "phase_margin_expected": {}, "phase_margin_schematic": {}, "phase_margin_expected_schematic": {}, "solution": {{"supply": {supply}, "tail": 6e-4}}}}"#,
                    margin + 5.0,
                    margin + 2.0,
                    margin + 7.0
                )
            })
            .collect();
        format!("{{\"generator\": \"tilesizer\", \"corners\": [\n{}\n]}}", listed.join(",\n"))
    }

    // 66.2 deg expected, so 61.2 to 71.2 deg passes where the bound is low
    #[test]
    fn margin_just_inside_and_past_the_limit() {
        for measured in [61.3, 71.1, 66.2] {
            assert!(Stability::new(View::Schematic, 66.2, 55.0, measured).unwrap().passed(), "{measured}");
        }
        for measured in [61.1, 71.3] {
            let stability = Stability::new(View::Schematic, 66.2, 55.0, measured).unwrap();
            assert!(!stability.passed(), "{measured}");
            assert!(stability.lines()[0].contains("more than 5 deg"), "{:?}", stability.lines());
        }
        for values in [(f64::NAN, 55.0, 66.0), (66.2, f64::NAN, 66.0), (66.2, 55.0, f64::NAN)] {
            assert!(Stability::new(View::Schematic, values.0, values.1, values.2).unwrap_err().to_string().contains("cannot be compared"));
        }
    }

    // a bench just below the conservative margin fails, even within 5 deg of the expected one
    #[test]
    fn margin_below_the_bound() {
        let below = Stability::new(View::Schematic, 66.2, 64.0, 63.9).unwrap();
        assert!(below.within() && !below.bounded() && !below.passed());
        assert!(below.lines()[1].starts_with("stability: below the 64.0 deg"), "{:?}", below.lines());
        assert!(Stability::new(View::Schematic, 66.2, 64.0, 64.1).unwrap().passed());
    }

    #[test]
    fn margin_line() {
        let stability = Stability::new(View::Schematic, 66.18, 61.0, 63.04).unwrap();
        assert_eq!(
            stability.lines(),
            [
                "stability: tt phase margin 63.0 deg on the loop bench of the schematic netlist with the loads, against 66.2 deg expected without the wiring allowances (-3.1 deg), within 5 deg",
                "stability: not below the 61.0 deg that the sizing's targets give without the allowances, with G_m = g_m7",
            ]
        );
        let extracted = Stability::new(View::Extracted, 64.9, 59.7, 58.0).unwrap();
        assert_eq!(
            extracted.lines(),
            [
                "stability: tt phase margin 58.0 deg on the loop bench of the extracted netlist with the loads, against 64.9 deg expected with the wiring allowances (-6.9 deg), more than 5 deg",
                "stability: below the 59.7 deg that the sizing's targets give with the allowances, with G_m = g_m7",
            ]
        );
    }

    // Each view takes its own pair of margins, and a measurement that passes one fails the other
    #[test]
    fn each_view_takes_its_own_margins() {
        let tt = Prediction { corner: "tt".into(), phase_margin: 65.4, phase_margin_expected: 71.6, phase_margin_schematic: 67.2, phase_margin_expected_schematic: 72.9, supply: 9.4e-4 };
        assert_eq!(tt.margins(View::Schematic), (72.9, 67.2));
        assert_eq!(tt.margins(View::Extracted), (71.6, 65.4));
        let schematic = Stability::of(View::Schematic, &tt, 68.5).unwrap();
        assert_eq!((schematic.predicted, schematic.conservative, schematic.view), (72.9, 67.2, View::Schematic));
        assert!(schematic.within() && schematic.bounded());
        // 67.0 deg is within 5 deg of the extracted 71.6 but not of the schematic's 72.9
        let low = 67.0;
        assert!(!Stability::of(View::Schematic, &tt, low).unwrap().passed());
        assert!(Stability::of(View::Extracted, &tt, low).unwrap().passed());
        // 77.5 deg is within 5 deg of the schematic's 72.9 but not of the extracted 71.6
        assert!(Stability::of(View::Schematic, &tt, 77.5).unwrap().passed());
        assert!(!Stability::of(View::Extracted, &tt, 77.5).unwrap().passed());
        let garbled = Prediction { phase_margin: f64::NAN, ..tt.clone() };
        assert!(Stability::of(View::Extracted, &garbled, 66.0).is_err());
        assert!(Stability::of(View::Schematic, &garbled, 68.0).unwrap().passed());
    }

    #[test]
    fn loop_bench_subcircuits() {
        let both = ".subckt iref vdd vss gp vcp gn3 vb11\n.ends iref\n.SUBCKT tia_core vdd vss\n.ends\n";
        assert_eq!(missing_subcircuit(both, &LOOP_SUBCIRCUITS), None);
        assert_eq!(missing_subcircuit(".subckt tia_core a b\n.ends\n", &LOOP_SUBCIRCUITS), Some("iref"));
        assert_eq!(missing_subcircuit("* .subckt tia_core\nXiref a b iref\n.subckt iref a\n", &LOOP_SUBCIRCUITS), Some("tia_core"));
        assert_eq!(missing_subcircuit(".subckt tia_core_x a\n.subckt iref a\n", &LOOP_SUBCIRCUITS), Some("tia_core"));
        assert_eq!(missing_subcircuit("", &LOOP_SUBCIRCUITS), Some("tia_core"));
    }

    fn supply(pairs: &[(&str, f64, f64)]) -> Supply {
        Supply::new(pairs.iter().map(|(corner, predicted, measured)| CornerSupply { corner: corner.to_string(), predicted: *predicted, measured: *measured }).collect()).unwrap()
    }

    // 1 mA predicted, so 0.9 to 1.1 mA passes
    #[test]
    fn supply_just_inside_and_past_the_limit() {
        for measured in [0.901e-3, 1.099e-3] {
            assert!(supply(&[("tt", 1e-3, measured)]).passed(), "{measured}");
        }
        for measured in [0.899e-3, 1.101e-3] {
            let verdict = supply(&[("tt", 1e-3, measured)]);
            assert!(!verdict.passed(), "{measured}");
            assert!(verdict.lines()[0].ends_with("more than 10% apart"), "{:?}", verdict.lines());
        }
        assert!(!supply(&[("tt", 1e-3, -1e-3)]).passed());
    }

    #[test]
    fn worst_corner_in_either_order() {
        let corners = [("ss_cold", 0.7e-3, 0.66e-3), ("tt", 1e-3, 1.02e-3), ("sf_hot", 1.3e-3, 1.35e-3)];
        let mut reversed = corners;
        reversed.reverse();
        for order in [corners, reversed] {
            let verdict = supply(&order);
            assert_eq!(verdict.worst().corner, "ss_cold");
            assert_eq!(verdict.lines().len(), 4);
            assert!(verdict.passed());
            assert_eq!(verdict.lines().last().unwrap(), "supply: worst corner ss_cold at -5.7%, 0 of 3 corners more than 10% apart");
        }
    }

    #[test]
    fn supply_lines_name_every_corner() {
        let verdict = supply(&[("tt", 0.948e-3, 0.961e-3), ("sf_hot", 1.269e-3, 1.42e-3)]);
        assert_eq!(
            verdict.lines(),
            [
                "supply: tt       0.961 mA on the dc bench against 0.948 mA predicted (+1.4%)",
                "supply: sf_hot   1.420 mA on the dc bench against 1.269 mA predicted (+11.9%), more than 10% apart",
                "supply: worst corner sf_hot at +11.9%, 1 of 2 corners more than 10% apart",
            ]
        );
    }

    #[test]
    fn supply_that_cannot_be_compared() {
        let corner = |predicted: f64, measured: f64| vec![CornerSupply { corner: "tt".into(), predicted, measured }];
        for (predicted, measured) in [(0.0, 1e-3), (-1e-3, 1e-3), (f64::NAN, 1e-3), (1e-3, f64::NAN)] {
            assert!(Supply::new(corner(predicted, measured)).unwrap_err().to_string().contains("cannot be compared"));
        }
        assert!(Supply::new(Vec::new()).unwrap_err().to_string().contains("no corner"));
    }

    #[test]
    fn bench_outputs() {
        let loop_log = "trim_code = 4\npm_deg = 6.304e+01\npm_deg_load1 = 63.04\nfu_mhz_load1 = 41.2\npm_deg = 6.71e+01\npm_deg_load0 = 67.1\n";
        assert_eq!(measured(loop_log, MARGIN).unwrap(), 63.04);
        assert_eq!(measured("Note: x\nidd_ma = 9.61e-01\nvod_mv = 0.2\n", SUPPLY).unwrap(), 0.961);
        let cases = [
            ("pm_deg = 63.04\npm_deg_load0 = 67.1\n", MARGIN, "the bench printed no pm_deg_load1 line"),
            ("vod_mv = 0.2\n", SUPPLY, "the bench printed no idd_ma line"),
            ("idd_ma = 1.2x\n", SUPPLY, "line 1: 'idd_ma = 1.2x' does not hold one number"),
            ("idd_ma = inf\n", SUPPLY, "line 1: 'idd_ma = inf' is not a finite value"),
            ("idd_ma = 0.96\nvod_mv = 0.2\nidd_ma = 0.96\n", SUPPLY, "line 3: idd_ma printed a second time (first on line 1)"),
            ("pm_deg_load1 = 63.0\npm_deg_load1 = 63.0\n", MARGIN, "line 2: pm_deg_load1 printed a second time"),
        ];
        for (log, name, says) in cases {
            let err = measured(log, name).unwrap_err().to_string();
            assert!(err.contains(says), "'{says}' missing from '{err}'");
        }
    }

    #[test]
    fn design_corners() {
        let text = design(&[("tt", 66.18, 0.948e-3), ("sf_hot", 65.9, 1.269e-3)]);
        let read = predictions(&text).unwrap();
        assert_eq!(
            prediction(&read, "sf_hot").unwrap(),
            &Prediction { corner: "sf_hot".into(), phase_margin: 65.9, phase_margin_expected: 70.9, phase_margin_schematic: 67.9, phase_margin_expected_schematic: 72.9, supply: 1.269e-3 }
        );
        assert_eq!(prediction(&read, "ss_cold").unwrap_err().to_string(), "no ss_cold corner");
    }

    #[test]
    fn design_faults() {
        let twice = design(&[("tt", 66.18, 0.948e-3), ("tt", 66.18, 0.948e-3)]);
        let cases = [
            (twice, "corner tt is listed twice".to_string()),
            (design(&[("tt", 66.18, 0.948e-3)]).replace("0.00094", "0.0x"), "not a design file: expected `,` or `}` at line 2".into()),
            (design(&[("tt", 66.18, 0.948e-3)]).replace("\"phase_margin\": 66.18, ", ""), "not a design file: missing field `phase_margin` at line 2".into()),
            (design(&[("tt", 66.18, 0.948e-3)]).replace("66.18", "null"), "not a design file: invalid type: null, expected f64 at line 2".into()),
            ("{\"generator\": \"tilesizer\"}".into(), "not a design file: missing field `corners`".into()),
            (String::new(), "not a design file: EOF while parsing".into()),
        ];
        for (text, says) in cases {
            let err = predictions(&text).unwrap_err().to_string();
            assert!(err.contains(&says), "'{says}' missing from '{err}'");
        }
    }
}
