//! The xschem symbol of tia: xschem netlists a small bench that instantiates it, and
//! ngspice runs that netlist with netlist/tia.spice to the same operating point as the
//! same bench written by hand in the subcircuit's port order.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use tilesizer::netlist::TIA_PORTS;
use tilesizer::spice::{self, Ngspice};
use tilesizer::{pdk, symbol};

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/xschem");
const NETLIST: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/netlist/tia.spice");

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("symbol").join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

/// The bench netlisted by xschem in `dir`, beside the symbol that tilesizer writes
fn netlisted(dir: &Path) -> String {
    fs::write(dir.join("tia.sym"), symbol::tia("Rf 5 kohm")).unwrap();
    for file in ["tia_instance.sch", "xschemrc"] {
        fs::copy(Path::new(CASES).join(file), dir.join(file)).unwrap();
    }
    // xschem may exit 1 without a netlist where HOME holds no .xschem folder
    let home = dir.join("home");
    fs::create_dir_all(home.join(".xschem")).unwrap();
    let output = Command::new("xschem")
        .args(["-n", "-s", "-q", "-x", "-l", "xschem.log", "--rcfile", "xschemrc", "--tcl", "set undo_type memory", "-o", ".", "--netlist_filename", "tia_instance.spice", "tia_instance.sch"])
        .current_dir(dir)
        .env("HOME", &home)
        .output()
        .expect("cannot start xschem");
    let log = fs::read_to_string(dir.join("xschem.log")).unwrap_or_default();
    assert!(output.status.success(), "xschem exited with {}: {log}", output.status);
    assert!(!log.contains("Error") && !log.contains("Warning"), "{log}");
    fs::read_to_string(dir.join("tia_instance.spice")).unwrap()
}

/// The operating point of a bench at tt: both outputs and the supply current
fn operating_point(dir: &Path, title: &str, bench: &str) -> [f64; 3] {
    let corner = pdk::CORNERS[0];
    let deck = format!(
        "* symbol: {title}, at tt\n{}.include {NETLIST}\n{bench}\n.control\nop\nlet vop = v(outp)\nlet von = v(outn)\nlet idd = -i(vdd)\nprint vop von idd\n.endc\n.end\n",
        corner.deck_lines()
    );
    Ngspice::new().unwrap().run(dir, &deck).unwrap();
    let log = fs::read_to_string(dir.join(spice::LOG)).unwrap();
    ["vop", "von", "idd"].map(|name| spice::printed(&log, name).unwrap().unwrap_or_else(|| panic!("{name} missing from {log}")))
}

#[test]
fn xschem_netlists_the_symbol_in_the_subcircuit_order() {
    let netlist = netlisted(&scratch("xschem"));
    let instance = netlist.lines().find(|l| l.starts_with("x1 ")).unwrap_or_else(|| panic!("no x1 in {netlist}"));
    let mut expected: Vec<&str> = vec!["x1"];
    expected.extend(TIA_PORTS.iter().map(|p| if *p == "vss" { "0" } else { p }));
    expected.push("tia");
    assert_eq!(instance.split_whitespace().collect::<Vec<_>>(), expected);

    // no subcircuit of its own, so that netlist/tia.spice gives the only one
    assert!(!netlist.lines().any(|l| l.to_ascii_lowercase().starts_with(".subckt")), "{netlist}");
}

#[test]
fn netlisted_bench_runs_as_the_one_written_by_hand() {
    let dir = scratch("round_trip");
    let folder = dir.join("xschem");
    fs::create_dir_all(&folder).unwrap();
    let netlist = netlisted(&folder);
    let bench: String = netlist.lines().filter(|l| !l.eq_ignore_ascii_case(".end")).map(|l| format!("{l}\n")).collect();
    let from_symbol = operating_point(&dir.join("symbol"), "the bench netlisted by xschem", &bench);

    let by_hand = format!(
        "x1 {} tia\nVdd vdd 0 3.3\nVtrim0 trim0 0 3.3\nVtrim1 trim1 0 0\nVtrim2 trim2 0 3.3\nIpd inn inp 10u\nCloadp outp 0 0.5p\nCloadn outn 0 0.5p\n",
        TIA_PORTS.map(|p| if p == "vss" { "0" } else { p }).join(" ")
    );
    let written = operating_point(&dir.join("hand"), "the bench written by hand", &by_hand);
    for (k, name) in ["v(outp)", "v(outn)", "supply"].iter().enumerate() {
        assert!((from_symbol[k] - written[k]).abs() <= 1e-9 * written[k].abs().max(1e-3), "{name}: {} against {}", from_symbol[k], written[k]);
    }

    // A front end that works: outputs near 0.76 V at rest, about 1 mA from the supply, and
    // 10 uA into inp moving each output by 25 to 100 mV (5 kOhm a side), so that a swap of
    // inputs, outputs or supplies shows in the figures
    let [vop, von, idd] = written;
    let mid = (vop + von) / 2.0;
    assert!((0.6..1.0).contains(&mid), "outputs at {vop} and {von} V");
    assert!((0.5e-3..1.6e-3).contains(&idd), "supply {idd} A");
    let swing = (vop - von).abs() / 2.0;
    assert!((0.025..0.1).contains(&swing), "each output moves {swing} V");
}
