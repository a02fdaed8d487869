//! The xschem symbol of `tia`, drawn from the port table: inputs and trim bits on the left,
//! outputs on the right, vdd on top and vss below. Its pins are listed in the order of the
//! subcircuit, so that `@pinlist` in the format line gives the ports as netlist/tia.spice
//! has them.

use std::fmt::Write as _;

use crate::netlist::{Direction, Port, TIA_PORT_TABLE};

/// The xschem release that the symbol is written for
pub const XSCHEM_VERSION: &str = "3.4.7";

/// Half the width and half the height of the body, and the length of a pin's stub
const HALF_WIDTH: i32 = 120;
const HALF_HEIGHT: i32 = 100;
const STUB: i32 = 20;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Left,
    Right,
    Top,
    Bottom,
}

impl Side {
    /// The unit step into the body, then the name's offset from the body's edge, whether
    /// it is flipped to end there, and its centring
    fn drawing(self) -> ((i32, i32), (i32, i32), u8, &'static str) {
        match self {
            Side::Left => ((1, 0), (5, -6), 0, "{}"),
            Side::Right => ((-1, 0), (-5, -6), 1, "{}"),
            Side::Top => ((0, 1), (0, 4), 0, "{hcenter=true}"),
            Side::Bottom => ((0, -1), (0, -16), 0, "{hcenter=true}"),
        }
    }
}

/// Where a port sits on the body: its side and its place along that side
fn place(port: &Port) -> (Side, i32) {
    match port.name {
        "vdd" => (Side::Top, 0),
        "vss" => (Side::Bottom, 0),
        "inp" => (Side::Left, -60),
        "inn" => (Side::Left, -20),
        "trim0" => (Side::Left, 20),
        "trim1" => (Side::Left, 40),
        "trim2" => (Side::Left, 60),
        "outp" => (Side::Right, -60),
        "outn" => (Side::Right, -20),
        other => unreachable!("the port table holds no {other}"),
    }
}

/// The outer end of a port's stub, where its pin is
fn end(port: &Port) -> (i32, i32) {
    match place(port) {
        (Side::Left, y) => (-HALF_WIDTH - STUB, y),
        (Side::Right, y) => (HALF_WIDTH + STUB, y),
        (Side::Top, x) => (x, -HALF_HEIGHT - STUB),
        (Side::Bottom, x) => (x, HALF_HEIGHT + STUB),
    }
}

fn dir(direction: Direction) -> &'static str {
    match direction {
        Direction::Input => "in",
        Direction::Output => "out",
        Direction::Inout => "inout",
    }
}

/// The end point of every pin, in the order of the subcircuit
pub fn pin_points() -> Vec<(&'static str, i32, i32)> {
    TIA_PORT_TABLE.iter().map(|p| {
        let (x, y) = end(p);
        (p.name, x, y)
    }).collect()
}

/// The text of `tia.sym`
pub fn tia(source: &str) -> String {
    let mut text = String::new();
    writeln!(text, "v {{xschem version={XSCHEM_VERSION} file_version=1.2").unwrap();
    writeln!(text, "* tia: fully differential TIA with output-stage dynamic biasing, and its reference").unwrap();
    writeln!(text, "* written by tilesizer size tia from the port table for {source}; rewrite it rather than edit it").unwrap();
    writeln!(text, "}}").unwrap();
    writeln!(text, "G {{}}").unwrap();
    writeln!(text, "K {{type=subcircuit").unwrap();
    writeln!(text, "format=\"@name @pinlist tia\"").unwrap();
    // The subcircuit comes from netlist/tia.spice, so xschem must not look for a tia.sch
    writeln!(text, "spice_sym_def=\"* tia: .include netlist/tia.spice of tilesizer\"").unwrap();
    writeln!(text, "template=\"name=x1\"").unwrap();
    writeln!(text, "}}").unwrap();
    for block in ["V", "S", "E"] {
        writeln!(text, "{block} {{}}").unwrap();
    }

    // Body
    let (w, h) = (HALF_WIDTH, HALF_HEIGHT);
    for (x0, y0, x1, y1) in [(-w, -h, w, -h), (w, -h, w, h), (w, h, -w, h), (-w, h, -w, -h)] {
        writeln!(text, "L 4 {x0} {y0} {x1} {y1} {{}}").unwrap();
    }

    // Stubs, then the pins in the subcircuit's order, then their names inside the body
    for port in &TIA_PORT_TABLE {
        let (x, y) = end(port);
        let ((dx, dy), _, _, _) = place(port).0.drawing();
        writeln!(text, "L 4 {x} {y} {} {} {{}}", x + STUB * dx, y + STUB * dy).unwrap();
    }
    for (k, port) in TIA_PORT_TABLE.iter().enumerate() {
        let (x, y) = end(port);
        writeln!(text, "B 5 {} {} {} {} {{name={} dir={} sim_pinnumber={}}}", f64::from(x) - 2.5, f64::from(y) - 2.5, f64::from(x) + 2.5, f64::from(y) + 2.5, port.name, dir(port.direction), k + 1).unwrap();
    }
    for port in &TIA_PORT_TABLE {
        let (x, y) = end(port);
        let ((dx, dy), (ox, oy), flip, centring) = place(port).0.drawing();
        writeln!(text, "T {{{}}} {} {} 0 {flip} 0.2 0.2 {centring}", port.name, x + STUB * dx + ox, y + STUB * dy + oy).unwrap();
    }

    // Cell and instance names
    writeln!(text, "T {{@symname}} 0 -12 0 0 0.3 0.3 {{hcenter=true}}").unwrap();
    writeln!(text, "T {{@name}} {} {} 0 0 0.2 0.2 {{}}", w + 5, -h - 20).unwrap();
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pins_follow_the_subcircuit_with_their_directions() {
        let text = tia("Rf 5 kohm");
        let pins: Vec<&str> = text.lines().filter(|l| l.starts_with("B 5 ")).collect();
        assert_eq!(pins.len(), TIA_PORT_TABLE.len());
        for (k, (line, port)) in pins.iter().zip(&TIA_PORT_TABLE).enumerate() {
            assert!(line.contains(&format!("{{name={} dir={} sim_pinnumber={}}}", port.name, dir(port.direction), k + 1)), "{line}");
        }
        assert!(text.contains("format=\"@name @pinlist tia\"\n"), "{text}");
        assert!(text.starts_with("v {xschem version=3.4.7 file_version=1.2\n"), "{text}");
    }

    #[test]
    fn pins_sit_apart_on_the_grid_and_off_the_body() {
        let points = pin_points();
        for (k, (name, x, y)) in points.iter().enumerate() {
            assert!(x % 10 == 0 && y % 10 == 0, "{name} at ({x}, {y})");
            assert!(x.abs() > HALF_WIDTH || y.abs() > HALF_HEIGHT, "{name} inside the body");
            assert!(points[..k].iter().all(|(_, a, b)| (a, b) != (x, y)), "{name} on another pin");
        }
    }
}
