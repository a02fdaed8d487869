//! The wiring capacitance of tia_core's sensitive nets, read from the extracted netlist and
//! held against the allowances that the sizing carries. With resistance extraction a net is
//! cut into pieces (NET and NET__ with a suffix), so every capacitor with one terminal on a
//! piece of the net and the other off it counts once. A capacitor to the net's partner counts
//! twice, because the two nets of a pair move in antiphase.

use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Result};

use crate::size::{WIRING_GATE, WIRING_INPUT, WIRING_OUTPUT, WIRING_X};
use crate::units::{self, Quantity};

/// A sensitive net, the net that moves in antiphase with it, and its allowance in farads
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Net {
    pub name: &'static str,
    pub partner: &'static str,
    pub allowance: f64,
}

pub const NETS: [Net; 8] = [
    Net { name: "inp", partner: "inn", allowance: WIRING_INPUT },
    Net { name: "inn", partner: "inp", allowance: WIRING_INPUT },
    Net { name: "xa", partner: "xb", allowance: WIRING_X },
    Net { name: "xb", partner: "xa", allowance: WIRING_X },
    Net { name: "outp", partner: "outn", allowance: WIRING_OUTPUT },
    Net { name: "outn", partner: "outp", allowance: WIRING_OUTPUT },
    Net { name: "g8a", partner: "g8b", allowance: WIRING_GATE },
    Net { name: "g8b", partner: "g8a", allowance: WIRING_GATE },
];

/// Ground nodes: SPICE's own, the supply that ties the substrate, and the name that Magic
/// gives the substrate when nothing ties it
const GROUND: [&str; 3] = ["0", "vss", "vsubs"];

/// A sum of a few hundred capacitors rounds in its last digits, so a figure within this
/// fraction of its allowance is taken as at it
const ROUNDING: f64 = 1e-9;

/// The element letters that an extracted netlist holds
const ELEMENTS: &str = "crxmdqlvi";

#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub name: String,
    pub nodes: [String; 2],
    pub value: f64,
}

/// The flat subcircuit of one extracted cell, with every node name in lower case
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Netlist {
    pub cell: String,
    pub ports: Vec<String>,
    pub nodes: BTreeSet<String>,
    pub capacitors: Vec<Capacitor>,
}

impl Netlist {
    pub fn holds(&self, net: &str) -> bool {
        self.nodes.iter().any(|node| piece_of(node, net))
    }
}

/// Whether `node` is `net` or one of the pieces that resistance extraction cuts from it
pub fn piece_of(node: &str, net: &str) -> bool {
    node == net || node.strip_prefix(net).is_some_and(|rest| rest.starts_with("__"))
}

pub fn is_ground(node: &str) -> bool {
    GROUND.iter().any(|ground| piece_of(node, ground))
}

/// Reads the one subcircuit of an extracted netlist. Every line must be a comment, the
/// subcircuit's own header and end, or an element with its nodes, and every capacitor must
/// have two nodes and a value that reads as a capacitance.
pub fn parse(text: &str) -> Result<Netlist> {
    let mut netlist = Netlist::default();
    let mut opened = false;
    let mut closed = false;
    for (number, line) in joined_lines(text)? {
        let raw: Vec<&str> = line.split_whitespace().collect();
        let tokens: Vec<String> = raw.iter().map(|token| token.to_ascii_lowercase()).collect();
        let first = tokens[0].as_str();
        match first {
            ".subckt" => {
                if opened {
                    bail!("line {number}: a second .subckt, where a flat netlist holds one");
                }
                let Some(cell) = tokens.get(1) else {
                    bail!("line {number}: .subckt without a name");
                };
                netlist.cell = cell.clone();
                netlist.ports = tokens[2..].iter().take_while(|token| *token != "params:" && !token.contains('=')).cloned().collect();
                netlist.nodes.extend(netlist.ports.iter().cloned());
                opened = true;
            }
            ".ends" => {
                if !opened || closed {
                    bail!("line {number}: .ends without its .subckt");
                }
                closed = true;
            }
            ".end" if closed => {}
            _ if first.starts_with('.') => bail!("line {number}: '{}' is not a card of an extracted netlist", raw[0]),
            _ => {
                if !opened || closed {
                    bail!("line {number}: {} stands outside the subcircuit", raw[0]);
                }
                let letter = first.chars().next().expect("a token is not empty");
                if !ELEMENTS.contains(letter) {
                    bail!("line {number}: '{}' is not an element of an extracted netlist", raw[0]);
                }
                if letter == 'c' {
                    let capacitor = capacitor(number, &raw)?;
                    netlist.nodes.extend(capacitor.nodes.iter().cloned());
                    netlist.capacitors.push(capacitor);
                } else {
                    // the last positional word is the value or the model
                    let positional: Vec<&String> = tokens[1..].iter().filter(|token| !token.contains('=')).collect();
                    if positional.len() < 3 {
                        bail!("line {number}: {} needs two nodes and a value or model: '{}'", raw[0], line.trim());
                    }
                    netlist.nodes.extend(positional[..positional.len() - 1].iter().map(|node| node.to_string()));
                }
            }
        }
    }
    if !opened {
        bail!("no .subckt");
    }
    if !closed {
        bail!("subcircuit {} has no .ends, so the file is cut short", netlist.cell);
    }
    Ok(netlist)
}

/// One capacitor line, as written
fn capacitor(number: usize, tokens: &[&str]) -> Result<Capacitor> {
    let [name, a, b, value] = tokens else {
        bail!("line {number}: capacitor {} needs two nodes and a value and nothing more, and has {} words", tokens[0], tokens.len());
    };
    let value = units::parse(value, Quantity::Capacitance).map_err(|e| anyhow!("line {number}: capacitor {name}: {e}"))?;
    if value < 0.0 {
        bail!("line {number}: capacitor {name} is negative");
    }
    Ok(Capacitor { name: name.to_string(), nodes: [a.to_ascii_lowercase(), b.to_ascii_lowercase()], value })
}

/// The lines of a netlist with their continuations joined, each with the number of its
/// first line, comments and blank lines left out
fn joined_lines(text: &str) -> Result<Vec<(usize, String)>> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let Some((_, last)) = lines.last_mut() else {
                bail!("line {}: a continuation with no line before it", index + 1);
            };
            last.push(' ');
            last.push_str(rest);
        } else {
            lines.push((index + 1, trimmed.to_string()));
        }
    }
    Ok(lines)
}

/// The capacitance of one net in farads, by what its other terminal is on
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub net: Net,
    pub ground: f64,
    pub others: f64,
    /// To the partner, before it is doubled
    pub partner: f64,
    pub capacitors: usize,
}

impl Figure {
    pub fn total(&self) -> f64 {
        self.ground + self.others + 2.0 * self.partner
    }

    pub fn over(&self) -> bool {
        self.total() > self.net.allowance * (1.0 + ROUNDING)
    }

    /// The figure as a fraction of the allowance
    pub fn share(&self) -> f64 {
        self.total() / self.net.allowance
    }

    pub fn line(&self) -> String {
        format!(
            "wiring: {} {:.1} fF of {:.1} fF (ground {:.1} fF, other nets {:.1} fF, {} {:.1} fF counted twice){}",
            self.net.name,
            self.total() * 1e15,
            self.net.allowance * 1e15,
            self.ground * 1e15,
            self.others * 1e15,
            self.net.partner,
            self.partner * 1e15,
            if self.over() { " over" } else { "" }
        )
    }
}

pub fn figure(netlist: &Netlist, net: &Net) -> Figure {
    let mut figure = Figure { net: *net, ground: 0.0, others: 0.0, partner: 0.0, capacitors: 0 };
    for capacitor in &netlist.capacitors {
        let [a, b] = &capacitor.nodes;
        // both ends on the net, or neither
        let other = match (piece_of(a, net.name), piece_of(b, net.name)) {
            (true, false) => b,
            (false, true) => a,
            _ => continue,
        };
        figure.capacitors += 1;
        if is_ground(other) {
            figure.ground += capacitor.value;
        } else if piece_of(other, net.partner) {
            figure.partner += capacitor.value;
        } else {
            figure.others += capacitor.value;
        }
    }
    figure
}

/// The nets of `--nets`, which must be among the eight and each named once
pub fn select(names: &[&str]) -> Result<Vec<Net>> {
    let mut nets: Vec<Net> = Vec::new();
    for name in names {
        let Some(net) = NETS.iter().find(|net| net.name == name.to_ascii_lowercase()) else {
            bail!("--nets names {name}, which is none of {}", NETS.iter().map(|net| net.name).collect::<Vec<_>>().join(", "));
        };
        if nets.contains(net) {
            bail!("--nets names {} twice", net.name);
        }
        nets.push(*net);
    }
    Ok(nets)
}

#[derive(Clone, Debug)]
pub struct Verdict {
    pub file: PathBuf,
    pub cell: String,
    pub figures: Vec<Figure>,
}

impl Verdict {
    pub fn over(&self) -> Vec<&Figure> {
        self.figures.iter().filter(|figure| figure.over()).collect()
    }

    pub fn passed(&self) -> bool {
        self.over().is_empty()
    }

    /// The net nearest its allowance or furthest past it, the first of equals
    pub fn worst(&self) -> Option<&Figure> {
        self.figures.iter().fold(None, |worst: Option<&Figure>, figure| match worst {
            Some(w) if w.share() >= figure.share() => Some(w),
            _ => Some(figure),
        })
    }

    pub fn lines(&self) -> Vec<String> {
        let mut lines: Vec<String> = self.figures.iter().map(Figure::line).collect();
        if let Some(worst) = self.worst() {
            lines.push(format!(
                "wiring: {} nets of {} in {}, {} over, the worst {} at {:.1}% of its allowance",
                self.figures.len(),
                self.cell,
                self.file.display(),
                self.over().len(),
                worst.net.name,
                worst.share() * 100.0
            ));
        }
        lines
    }
}

/// Reads the extracted netlist at `path` and measures each of `nets`. A file that cannot be
/// read or parsed, and a net that the cell does not hold or that no capacitor touches, is an
/// error and gives no verdict.
pub fn run(path: &Path, nets: &[Net]) -> Result<Verdict> {
    let text = fs::read_to_string(path).map_err(|e| anyhow!("{}: cannot read the extracted netlist ({e})", path.display()))?;
    let netlist = parse(&text).map_err(|e| anyhow!("{}: {e}", path.display()))?;
    let missing: Vec<&str> = nets.iter().filter(|net| !netlist.holds(net.name)).map(|net| net.name).collect();
    if !missing.is_empty() {
        bail!("{}: cell {} holds no net {} (--nets checks fewer)", path.display(), netlist.cell, missing.join(", "));
    }
    let figures: Vec<Figure> = nets.iter().map(|net| figure(&netlist, net)).collect();
    let bare: Vec<&str> = figures.iter().filter(|figure| figure.capacitors == 0).map(|figure| figure.net.name).collect();
    if !bare.is_empty() {
        bail!("{}: no capacitor touches {} in cell {}, so the file holds no extracted capacitance for it", path.display(), bare.join(", "), netlist.cell);
    }
    Ok(Verdict { file: path.to_path_buf(), cell: netlist.cell, figures })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn net(name: &str) -> Net {
        *NETS.iter().find(|net| net.name == name).unwrap()
    }

    #[test]
    fn pieces_belong_to_their_net() {
        assert!(piece_of("xa", "xa"));
        assert!(piece_of("xa__label3xt0", "xa"));
        assert!(piece_of("xa__2", "xa"));
        assert!(!piece_of("xa_2", "xa"));
        assert!(!piece_of("xab", "xa"));
        assert!(!piece_of("inn", "inp"));
        assert!(is_ground("0"));
        assert!(is_ground("vss__label11xt49"));
        assert!(!is_ground("vdd"));
    }

    #[test]
    fn magic_lines_are_read() {
        let text = "* tia_fb, extracted by Magic\n\
            .subckt tia_fb outp xa vss\n\
            X0 r1a_1 outp__label2xt3 vss__label11xt49 rppd l=0.75u w=1u postsim=1\n\
            Rw10 xa xa__label3xt0 11.971\n\
            Cw980 vss xa__label3xt0 3.8423e-16\n\
            Cw1 XA outp 1E-15\n\
            Rfloat0 net_23_81_1_225 0 1e15\n\
            .ends tia_fb\n";
        let netlist = parse(text).unwrap();
        assert_eq!(netlist.cell, "tia_fb");
        assert_eq!(netlist.ports, ["outp", "xa", "vss"]);
        assert_eq!(netlist.capacitors.len(), 2);
        assert_eq!(netlist.capacitors[0].nodes, ["vss".to_string(), "xa__label3xt0".to_string()]);
        assert_eq!(netlist.capacitors[0].value, 3.8423e-16);
        assert_eq!(netlist.capacitors[1].nodes[0], "xa");
        for node in ["r1a_1", "outp__label2xt3", "vss__label11xt49", "xa__label3xt0", "net_23_81_1_225", "0"] {
            assert!(netlist.nodes.contains(node), "{node}");
        }
        assert!(!netlist.nodes.contains("rppd"));
        assert!(!netlist.nodes.contains("11.971"));
        let xa = figure(&netlist, &net("xa"));
        assert_eq!((xa.ground, xa.others, xa.partner, xa.capacitors), (3.8423e-16, 1e-15, 0.0, 2));
    }

    #[test]
    fn continuations_join_across_comments() {
        let text = ".subckt c xa xb\nC1 xa\n* between\n+ xb\n+ 2f\n.ends\n.end\n";
        let netlist = parse(text).unwrap();
        assert_eq!(netlist.capacitors[0].value, 2e-15);
        assert_eq!(netlist.capacitors[0].nodes, ["xa".to_string(), "xb".to_string()]);
    }

    #[test]
    fn values_in_spice_forms() {
        let text = ".subckt c xa\nC1 xa 0 4.291e-17\nC2 xa 0 3e-15\nC3 xa 0 5f\nC4 xa 0 0.005p\nC5 xa 0 5fF\nC6 xa 0 5e-3pF\n.ends\n";
        let values: Vec<f64> = parse(text).unwrap().capacitors.iter().map(|c| c.value).collect();
        let expected = [4.291e-17, 3e-15, 5e-15, 5e-15, 5e-15, 5e-15];
        for (value, expected) in values.iter().zip(expected) {
            assert!((value / expected - 1.0).abs() < 1e-12, "{value} against {expected}");
        }
    }

    #[test]
    fn refused_lines_name_their_line() {
        let cases = [
            (".subckt c xa\nC1 xa 4e-15\n.ends\n", "line 2: capacitor C1 needs two nodes"),
            (".subckt c xa\nC1 xa 0 4e-15 m=2\n.ends\n", "line 2: capacitor C1 needs two nodes"),
            (".subckt c xa\nC1 xa 0 4q\n.ends\n", "line 2: capacitor C1: '4q' is not a capacitance"),
            (".subckt c xa\nC1 xa 0 fF\n.ends\n", "line 2: capacitor C1: 'fF' is not a capacitance"),
            (".subckt c xa\nC1 xa 0 -4e-15\n.ends\n", "line 2: capacitor C1 is negative"),
            (".subckt c xa\nRw1 xa\n.ends\n", "line 2: Rw1 needs two nodes"),
            (".subckt c xa\n.include other.spice\n.ends\n", "line 2: '.include' is not a card"),
            (".subckt c xa\n%garbage\n.ends\n", "line 2: '%garbage' is not an element"),
            ("+ xa 0 1f\n.subckt c xa\n.ends\n", "line 1: a continuation with no line before it"),
            ("C1 xa 0 1f\n.subckt c xa\n.ends\n", "line 1: C1 stands outside the subcircuit"),
            (".subckt c xa\nC1 xa 0 1f\n", "subcircuit c has no .ends"),
            (".subckt c xa\n.ends\nC1 xa 0 1f\n", "line 3: C1 stands outside"),
            (".subckt c xa\n.subckt d xb\n.ends\n", "line 2: a second .subckt"),
            ("* nothing\n", "no .subckt"),
        ];
        for (text, says) in cases {
            let error = parse(text).unwrap_err().to_string();
            assert!(error.contains(says), "'{says}' missing from '{error}' for {text:?}");
        }
    }

    #[test]
    fn parts_by_the_other_terminal() {
        let text = ".subckt c xa xb vss\n\
            C1 xa vss 1f\n\
            C2 xa__1 0 2f\n\
            C3 xb__label7xt0 xa__2 4f\n\
            C4 xa trim0 8f\n\
            C5 xa xa__3 16f\n\
            C6 outp outn 32f\n\
            .ends\n";
        let netlist = parse(text).unwrap();
        let xa = figure(&netlist, &net("xa"));
        assert!((xa.ground - 3e-15).abs() < 1e-27);
        assert!((xa.partner - 4e-15).abs() < 1e-27);
        assert!((xa.others - 8e-15).abs() < 1e-27);
        assert!((xa.total() - 19e-15).abs() < 1e-27);
        assert_eq!(xa.capacitors, 4);
        let xb = figure(&netlist, &net("xb"));
        assert!((xb.total() - 8e-15).abs() < 1e-27);
    }

    #[test]
    fn unknown_net_is_refused() {
        assert_eq!(select(&["xa", "OUTP"]).unwrap(), vec![net("xa"), net("outp")]);
        let error = select(&["xa", "tail"]).unwrap_err().to_string();
        assert!(error.contains("--nets names tail"), "{error}");
        let error = select(&["xa", "XA"]).unwrap_err().to_string();
        assert!(error.contains("--nets names xa twice"), "{error}");
    }

    #[test]
    fn worst_is_the_largest_share_in_either_order() {
        let figures = |first: f64, second: f64| Verdict {
            file: PathBuf::from("f"),
            cell: "c".into(),
            figures: vec![
                Figure { net: net("inp"), ground: first, others: 0.0, partner: 0.0, capacitors: 1 },
                Figure { net: net("xa"), ground: second, others: 0.0, partner: 0.0, capacitors: 1 },
            ],
        };
        // 90 of 100 fF is nearer its allowance than 50 of 60 fF, though 50 fF is less
        assert_eq!(figures(90e-15, 50e-15).worst().unwrap().net.name, "inp");
        assert_eq!(figures(80e-15, 50e-15).worst().unwrap().net.name, "xa");
    }
}
