//! Schematic netlists, written from the same size values as the layout and never
//! extracted from it.

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use anyhow::{Context, Result};

use crate::geom::um;
use crate::layout::tia_input::{PairSize, CELL, PORTS};
use crate::pdk;
use crate::size::circuit::{Cell, Circuit, Geometry, Mosfet, Resistor};

pub fn tia_input(size: &PairSize) -> String {
    let mut text = String::new();
    writeln!(text, "* {CELL}: PMOS input pair of the tia, written by tilesizer layout tia").unwrap();
    writeln!(text, "* {} fingers of {}u by {}u for each device, dummies not drawn here", size.fingers, um(size.w), um(size.l)).unwrap();
    text + &tia_input_subcircuit(size)
}

/// The subcircuit alone, as both `tilesizer layout tia` and `tilesizer size tia` write it
pub fn tia_input_subcircuit(size: &PairSize) -> String {
    let total = size.w * size.fingers as i64;
    let device = |drain: &str, gate: &str| {
        format!(
            "{drain} {gate} tail tail {} w={}u l={}u ng={} m=1",
            pdk::HV_PMOS,
            um(total),
            um(size.l),
            size.fingers
        )
    };
    let mut text = String::new();
    writeln!(text, ".subckt {CELL} {}", PORTS.join(" ")).unwrap();
    writeln!(text, "XM1a {}", device("xa", "inp")).unwrap();
    writeln!(text, "XM1b {}", device("xb", "inn")).unwrap();
    writeln!(text, ".ends {CELL}").unwrap();
    text
}

pub const IREF_PORTS: [&str; 6] = ["vdd", "vss", "gp", "vcp", "gn3", "vb11"];
pub const CORE_PORTS: [&str; 15] = ["vdd", "vss", "inp", "inn", "outp", "outn", "fbp", "fbn", "trim0", "trim1", "trim2", "gp", "vcp", "gn3", "vb11"];
pub const FB_PORTS: [&str; 12] = ["outp", "outn", "fbp", "fbn", "xa", "xb", "inp", "inn", "trim0", "trim1", "trim2", "vss"];

/// Which way a port of `tia` carries its signal, as the LEF and the symbol give it
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

/// What a port of `tia` carries: a supply, an analog signal or a static logic level
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Power,
    Ground,
    Analog,
    Signal,
}

/// A port of `tia` in the order of its subcircuit
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Port {
    pub name: &'static str,
    pub direction: Direction,
    pub role: Role,
}

const fn port(name: &'static str, direction: Direction, role: Role) -> Port {
    Port { name, direction, role }
}

/// The port table of `tia` (doc/tia.md, "Ports of `tia`"): the subcircuit, the layout's
/// pins, the LEF and the xschem symbol all follow it
pub const TIA_PORT_TABLE: [Port; 9] = [
    port("vdd", Direction::Inout, Role::Power),
    port("vss", Direction::Inout, Role::Ground),
    port("inp", Direction::Input, Role::Analog),
    port("inn", Direction::Input, Role::Analog),
    port("outp", Direction::Output, Role::Analog),
    port("outn", Direction::Output, Role::Analog),
    port("trim0", Direction::Input, Role::Signal),
    port("trim1", Direction::Input, Role::Signal),
    port("trim2", Direction::Input, Role::Signal),
];

pub const TIA_PORTS: [&str; 9] = {
    let mut names = [""; 9];
    let mut k = 0;
    while k < names.len() {
        names[k] = TIA_PORT_TABLE[k].name;
        k += 1;
    }
    names
};

/// The input pair as `tilesizer layout tia` draws it
pub fn pair_size(geometry: &Geometry) -> PairSize {
    PairSize { fingers: geometry.fingers, w: (geometry.finger_width * 1e9).round() as i64, l: (geometry.l * 1e9).round() as i64 }
}

fn microns(value: f64) -> String {
    um((value * 1e9).round() as i64)
}

fn mos_line(device: &Mosfet) -> String {
    let g = &device.geometry;
    format!(
        "X{} {} {} {} {} {} w={}u l={}u ng={} m=1",
        device.name,
        device.drain,
        device.gate,
        device.source,
        device.bulk,
        device.model,
        microns(g.width()),
        microns(g.l),
        g.fingers
    )
}

fn rppd_line(resistor: &Resistor) -> String {
    let bends = if resistor.bends > 0 { format!(" b={}", resistor.bends) } else { String::new() };
    format!("X{} {} {} vss {} w={}u l={}u{bends}", resistor.name, resistor.plus, resistor.minus, pdk::RPPD, microns(resistor.w), microns(resistor.l))
}

/// `tia_fb` alone, as `tilesizer size tia` writes it next to `tia.spice` for the cell's LVS
pub fn tia_fb(circuit: &Circuit, command: &str) -> String {
    let mut text = String::new();
    writeln!(text, "* tia_fb: Rf and R1 of both halves and their trim switches, the feedback network of tia_core").unwrap();
    writeln!(text, "* written by tilesizer size tia for {command}; rewrite it rather than edit it").unwrap();
    text + &subcircuit(Cell::TiaFb, &FB_PORTS, circuit)
}

/// One of the sized cells as a subcircuit: its MOS devices, its pieces of rppd and its MIM
/// capacitors, after the instances of the cells that it holds
fn subcircuit(cell: Cell, ports: &[&str], circuit: &Circuit) -> String {
    let mut text = String::new();
    writeln!(text, ".subckt {} {}", cell.name(), ports.join(" ")).unwrap();
    if cell == Cell::TiaCore {
        writeln!(text, "Xinput inp inn xa xb tail vss {CELL}").unwrap();
        writeln!(text, "Xfb {} {}", FB_PORTS.join(" "), Cell::TiaFb.name()).unwrap();
    }
    for device in circuit.devices().iter().filter(|d| d.cell == cell) {
        writeln!(text, "{}", mos_line(device)).unwrap();
    }
    for resistor in circuit.resistors().iter().filter(|r| r.cell == cell) {
        writeln!(text, "{}", rppd_line(resistor)).unwrap();
    }
    for capacitor in circuit.capacitors().iter().filter(|c| c.cell == cell) {
        writeln!(text, "X{} {} {} cap_cmim w={}u l={}u", capacitor.name, capacitor.plus, capacitor.minus, microns(capacitor.w), microns(capacitor.l)).unwrap();
    }
    writeln!(text, ".ends {}", cell.name()).unwrap();
    text
}

/// The schematic of `iref`, `tia_input`, `tia_fb`, `tia_core` and `tia`, from a sized design
pub fn tia(circuit: &Circuit, command: &str) -> String {
    let mut text = String::new();
    writeln!(text, "* tia: fully differential TIA with output-stage dynamic biasing, and its reference").unwrap();
    writeln!(text, "* written by tilesizer size tia for {command}; rewrite it rather than edit it").unwrap();
    for (cell, ports) in [(Cell::Iref, &IREF_PORTS[..]), (Cell::TiaInput, &PORTS[..]), (Cell::TiaFb, &FB_PORTS[..]), (Cell::TiaCore, &CORE_PORTS[..])] {
        writeln!(text).unwrap();
        if cell == Cell::TiaInput {
            text += &tia_input_subcircuit(&pair_size(&circuit.input));
            continue;
        }
        text += &subcircuit(cell, ports, circuit);
    }
    writeln!(text).unwrap();
    writeln!(text, ".subckt tia {}", TIA_PORTS.join(" ")).unwrap();
    writeln!(text, "Xcore vdd vss inp inn outp outn outp outn trim0 trim1 trim2 gp vcp gn3 vb11 tia_core").unwrap();
    writeln!(text, "Xiref {} iref", IREF_PORTS.join(" ")).unwrap();
    writeln!(text, ".ends tia").unwrap();
    text
}

/// Writes under a temporary name and renames, like the GDS writer.
pub fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(dir) = path.parent().filter(|d| !d.as_os_str().is_empty()) {
        fs::create_dir_all(dir).with_context(|| format!("cannot make {}", dir.display()))?;
    }
    let partial = path.with_extension("partial");
    fs::write(&partial, text).with_context(|| format!("cannot write {}", partial.display()))?;
    fs::rename(&partial, path).with_context(|| format!("cannot rename to {}", path.display()))
}

/// The bench templates of `tia`, as plain ngspice decks
pub const BENCHES: [(&str, &str); 7] = [
    ("ac", include_str!("../benches/ac.sp")),
    ("loop", include_str!("../benches/loop.sp")),
    ("dc", include_str!("../benches/dc.sp")),
    ("tran", include_str!("../benches/tran.sp")),
    ("startup", include_str!("../benches/startup.sp")),
    ("startup_zero", include_str!("../benches/startup_zero.sp")),
    ("noise", include_str!("../benches/noise.sp")),
];

/// The trim search, put in place of the marker line in each bench that has one
pub const TRIM_SEARCH: &str = include_str!("../benches/trim_search.ctl");
pub const TRIM_MARKER: &str = "* @trim_search";

/// A value of the design that a bench takes, on a line of its own in the template, either
/// `.param NAME=VALUE` in the circuit or `set NAME = VALUE` in the control block
#[derive(Clone, Debug, PartialEq)]
pub struct BenchValue {
    pub name: &'static str,
    pub value: f64,
}

/// The values that the benches of a design take
pub fn bench_values(cpd: f64, load: f64, zt_target: f64) -> Vec<BenchValue> {
    vec![BenchValue { name: "cpd", value: cpd }, BenchValue { name: "cload", value: load }, BenchValue { name: "zt_target", value: zt_target }]
}

/// Fills a template: the marker line becomes the trim search, and every line that sets one
/// of the values gets the design's. A value that is set on no line of the template, or on
/// more than one, is an error, and so is a marker line that stands twice. A value of the
/// trim search's own is needed only where the search is.
pub fn render(name: &str, template: &str, values: &[BenchValue], command: &str) -> Result<String> {
    let searches = template.contains(TRIM_MARKER);
    let mut text = template.replace(TRIM_MARKER, TRIM_SEARCH.trim_end());
    if template.matches(TRIM_MARKER).count() > 1 {
        anyhow::bail!("bench {name}: the trim search marker stands more than once");
    }
    for value in values {
        let param = format!(".param {}=", value.name);
        let set = format!("set {} = ", value.name);
        let in_search = TRIM_SEARCH.lines().any(|line| line.trim().starts_with(&param) || line.trim().starts_with(&set));
        if in_search && !searches {
            if text.lines().any(|line| line.trim().starts_with(&param) || line.trim().starts_with(&set)) {
                anyhow::bail!("bench {name}: the template sets {}, which belongs to the trim search that it does not run", value.name);
            }
            continue;
        }
        let mut found = 0;
        let lines: Vec<String> = text
            .lines()
            .map(|line| {
                let trimmed = line.trim();
                let head = if trimmed.starts_with(&param) && !trimmed[param.len()..].contains(char::is_whitespace) {
                    Some(param.as_str())
                } else if trimmed.starts_with(&set) && !trimmed[set.len()..].contains(char::is_whitespace) {
                    Some(set.as_str())
                } else {
                    None
                };
                match head {
                    Some(head) => {
                        found += 1;
                        format!("{head}{:e}", value.value)
                    }
                    None => line.to_string(),
                }
            })
            .collect();
        if found != 1 {
            anyhow::bail!("bench {name}: the template sets {} on {found} lines, not on one", value.name);
        }
        text = lines.join("\n") + "\n";
    }
    let Some((title, rest)) = text.split_once('\n') else { anyhow::bail!("bench {name}: the template has no title line") };
    Ok(format!("{title}\n* rendered from benches/{name}.sp by tilesizer size tia for {command}; rewrite it rather than edit it\n{rest}"))
}

/// Every bench of a design, rendered into `folder`
pub fn write_benches(folder: &Path, values: &[BenchValue], command: &str) -> Result<()> {
    for (name, template) in BENCHES {
        write(&folder.join(format!("{name}.sp")), &render(name, template, values, command)?)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn devices_carry_total_width_and_fingers() {
        let text = tia_input(&PairSize::default());
        assert!(text.contains(".subckt tia_input inp inn xa xb tail vss\n"));
        assert!(text.contains("XM1a xa inp tail tail sg13_hv_pmos w=80u l=0.5u ng=16 m=1\n"));
        assert!(text.contains("XM1b xb inn tail tail sg13_hv_pmos w=80u l=0.5u ng=16 m=1\n"));
    }

    fn values() -> Vec<BenchValue> {
        bench_values(5e-12, 0.5e-12, 5e3)
    }

    #[test]
    fn every_bench_renders_with_its_values() {
        for (name, template) in BENCHES {
            let text = render(name, template, &values(), "Rf 5 kohm").unwrap();
            assert!(text.lines().nth(1).unwrap().starts_with(&format!("* rendered from benches/{name}.sp")), "{text}");
            assert!(text.contains("\n.param cpd=5e-12\n") && text.contains("\n.param cload=5e-13\n"), "{name}");
            assert!(!text.contains(TRIM_MARKER), "{name}");
            let searches = template.contains(TRIM_MARKER);
            assert_eq!(text.contains("set zt_target = 5e3\n"), searches, "{name}");
            assert_eq!(text.contains("dc ipd 0 1u 1u"), searches, "{name}");
        }
    }

    #[test]
    fn the_search_target_only_with_the_search() {
        let template = "* t\n.param cpd=1p\n.param cload=1p\n.control\n.endc\n";
        let text = render("t", template, &values(), "x").unwrap();
        assert!(!text.contains("zt_target"), "{text}");
        let stray = render("t", "* t\n.param cpd=1p\n.param cload=1p\n.control\nset zt_target = 1\n.endc\n", &values(), "x").unwrap_err();
        assert!(stray.to_string().contains("belongs to the trim search"), "{stray}");
    }

    #[test]
    fn a_value_must_stand_once() {
        let template = format!("* t\n.param cpd=1p\n.param cload=1p\n.control\n{TRIM_MARKER}\n.endc\n");
        assert!(render("t", &template, &values(), "x").is_ok());
        let missing = render("t", &format!("* t\n.param cpd=1p\n.control\n{TRIM_MARKER}\n.endc\n"), &values(), "x").unwrap_err();
        assert!(missing.to_string().contains("sets cload on 0 lines"), "{missing}");
        let twice = render("t", &format!("{template}.param cload=2p\n"), &values(), "x").unwrap_err();
        assert!(twice.to_string().contains("sets cload on 2 lines"), "{twice}");
        let target = render("t", &format!("{template}set zt_target = 1\n"), &values(), "x").unwrap_err();
        assert!(target.to_string().contains("sets zt_target on 2 lines"), "{target}");
        let marker = format!("{template}{TRIM_MARKER}\n");
        assert!(render("t", &marker, &values(), "x").unwrap_err().to_string().contains("more than once"));
    }

    #[test]
    fn search_replaces_marker() {
        let template = format!("* t\n.param cpd=1p\n.param cload=1p\n.control\n{TRIM_MARKER}\n.endc\n");
        let text = render("t", &template, &values(), "x").unwrap();
        assert!(text.contains("set zt_target = 5e3\n") && text.contains("dc ipd 0 1u 1u"), "{text}");
    }
}
