//! `tilesizer check wiring` on the hand-written cases and on the extracted tia_fb.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use tilesizer::check::wiring::{self, Figure, NETS};

const FEEDBACK_NETS: &str = "xa,xb,outp,outn,inp,inn";

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/wiring").join(name)
}

/// `signoff extract signoff/tia.toml tia_fb` of the default design, copied from build/extracted
fn feedback() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/wiring/tia_fb.spice")
}

fn check(path: &Path, nets: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_tilesizer"));
    command.args(["check", "wiring", "--extraction"]).arg(path);
    if let Some(nets) = nets {
        command.args(["--nets", nets]);
    }
    command.output().unwrap()
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn line<'a>(text: &'a str, net: &str) -> &'a str {
    let start = format!("wiring: {net} ");
    text.lines().find(|line| line.starts_with(&start)).unwrap_or_else(|| panic!("no line of {net} in {text}"))
}

fn passes(path: &Path) -> String {
    let output = check(path, None);
    assert!(output.status.success(), "{}{}", stdout(&output), stderr(&output));
    let text = stdout(&output);
    assert!(!text.contains(" over\n"), "{text}");
    text
}

/// A check that fails with its figures printed and one line that names the nets over
fn over(path: &Path, nets: &[&str]) -> (String, String) {
    let output = check(path, None);
    let (text, error) = (stdout(&output), stderr(&output));
    assert!(!output.status.success(), "passed: {text}");
    assert_eq!(error.lines().count(), 1, "not one line: {error}");
    assert!(error.contains(&format!("{} of 8 nets over", nets.len())), "{error}");
    for net in NETS {
        let named = nets.contains(&net.name);
        assert_eq!(line(&text, net.name).ends_with(" over"), named, "{}", line(&text, net.name));
        assert_eq!(error.contains(&format!(" {} ", net.name)), named, "{error}");
    }
    (text, error)
}

/// A check that cannot run stops with one line and prints no figure
fn refused(output: &Output, says: &str) {
    let error = stderr(output);
    assert!(!output.status.success(), "passed: {}", stdout(output));
    assert_eq!(error.lines().count(), 1, "not one line: {error}");
    assert!(error.contains(says), "'{says}' missing from: {error}");
    assert!(stdout(output).is_empty(), "{}", stdout(output));
}

fn figures(path: &Path) -> Vec<Figure> {
    wiring::run(path, &NETS).unwrap().figures
}

fn femtofarads(figures: &[Figure], net: &str) -> f64 {
    figures.iter().find(|figure| figure.net.name == net).unwrap().total() * 1e15
}

#[test]
fn at_the_allowance_passes() {
    let text = passes(&case("at_allowance.spice"));
    assert!(line(&text, "xa").starts_with("wiring: xa 60.0 fF of 60.0 fF (ground 35.0 fF, other nets 25.0 fF"), "{text}");
    assert!(line(&text, "xb").starts_with("wiring: xb 60.0 fF of 60.0 fF (ground 60.0 fF"), "{text}");
    assert!(line(&text, "inp").starts_with("wiring: inp 100.0 fF of 100.0 fF"), "{text}");
    assert!(line(&text, "g8a").starts_with("wiring: g8a 20.0 fF of 20.0 fF"), "{text}");
}

#[test]
fn just_past_the_allowance_fails() {
    let (text, error) = over(&case("past_allowance.spice"), &["xa", "g8b"]);
    assert!(line(&text, "xa").starts_with("wiring: xa 60.1 fF of 60.0 fF"), "{text}");
    assert!(line(&text, "g8b").starts_with("wiring: g8b 20.1 fF of 20.0 fF"), "{text}");
    assert!(error.contains("xa 60.1 fF of 60.0 fF, g8b 20.1 fF of 20.0 fF"), "{error}");
}

#[test]
fn pair_capacitor_counts_twice() {
    let (text, _) = over(&case("pair_twice.spice"), &["xa", "xb"]);
    assert_eq!(line(&text, "xa"), "wiring: xa 61.0 fF of 60.0 fF (ground 1.0 fF, other nets 0.0 fF, xb 30.0 fF counted twice) over");
    assert_eq!(line(&text, "xb"), "wiring: xb 61.0 fF of 60.0 fF (ground 1.0 fF, other nets 0.0 fF, xa 30.0 fF counted twice) over");
    // the same value to a quiet net
    assert_eq!(line(&text, "outp"), "wiring: outp 31.0 fF of 60.0 fF (ground 1.0 fF, other nets 30.0 fF, outn 0.0 fF counted twice)");
    // written inn first
    assert!(line(&text, "inp").starts_with("wiring: inp 4.0 fF of 100.0 fF (ground 0.0 fF, other nets 0.0 fF, inn 2.0 fF"), "{text}");
    assert!(line(&text, "inn").starts_with("wiring: inn 4.0 fF of 100.0 fF (ground 0.0 fF, other nets 0.0 fF, inp 2.0 fF"), "{text}");
}

#[test]
fn worst_net_in_either_order() {
    let text = passes(&case("worst_xa.spice"));
    assert!(text.contains("0 over, the worst xa at 83.3% of its allowance"), "{text}");
    let text = passes(&case("worst_xb.spice"));
    assert!(text.contains("0 over, the worst xb at 83.3% of its allowance"), "{text}");
}

#[test]
fn capacitor_within_one_net_adds_nothing() {
    let text = passes(&case("same_net.spice"));
    assert_eq!(line(&text, "xa"), "wiring: xa 10.0 fF of 60.0 fF (ground 10.0 fF, other nets 0.0 fF, xb 0.0 fF counted twice)");
}

#[test]
fn every_unit_form_reads() {
    passes(&case("units.spice"));
    let figures = figures(&case("units.spice"));
    for net in NETS {
        let value = femtofarads(&figures, net.name);
        assert!((value - 10.0).abs() < 1e-9, "{} {value} fF", net.name);
    }
}

#[test]
fn missing_file_fails() {
    refused(&check(&case("absent.spice"), None), "absent.spice: cannot read the extracted netlist");
}

#[test]
fn garbled_line_fails() {
    refused(&check(&case("garbled.spice"), None), "garbled.spice: line 5: capacitor Cw2 needs two nodes and a value");
}

#[test]
fn unreadable_unit_fails() {
    refused(&check(&case("no_unit.spice"), None), "no_unit.spice: line 4: capacitor Cw1: '2.5x' is not a capacitance");
}

#[test]
fn cut_short_fails() {
    refused(&check(&case("cut_short.spice"), None), "cut_short.spice: subcircuit tia_core has no .ends");
}

#[test]
fn missing_net_fails_unless_left_out() {
    refused(&check(&case("missing_net.spice"), None), "cell tia_core holds no net g8b");
    let output = check(&case("missing_net.spice"), Some("inp,inn,xa,xb,outp,outn,g8a"));
    assert!(output.status.success(), "{}", stderr(&output));
    assert_eq!(stdout(&output).lines().count(), 8, "{}", stdout(&output));
}

#[test]
fn net_without_capacitor_fails() {
    refused(&check(&case("no_capacitor.spice"), None), "no capacitor touches g8b in cell tia_core");
}

#[test]
fn unknown_or_repeated_net_is_refused() {
    refused(&check(&case("units.spice"), Some("xa,tail")), "--nets names tail, which is none of");
    refused(&check(&case("units.spice"), Some("xa,xa")), "--nets names xa twice");
}

#[test]
fn extracted_feedback_network() {
    let output = check(&feedback(), Some(FEEDBACK_NETS));
    let text = stdout(&output);
    assert!(output.status.success(), "{text}{}", stderr(&output));
    assert_eq!(text.lines().count(), 7, "{text}");
    assert!(text.contains("6 nets of tia_fb"), "{text}");

    // the sums of an awk script over the same file, ground, other nets and partner in fF
    let expected = [
        ("inp", 0.946168, 16.964562),
        ("inn", 0.756691, 8.576522),
        ("xa", 0.384230, 0.152620),
        ("xb", 0.431700, 0.855920),
        ("outp", 1.444760, 16.272384),
        ("outn", 2.226792, 10.616960),
    ];
    let nets = wiring::select(&FEEDBACK_NETS.split(',').collect::<Vec<_>>()).unwrap();
    let figures = wiring::run(&feedback(), &nets).unwrap().figures;
    for (net, ground, others) in expected {
        let figure = figures.iter().find(|figure| figure.net.name == net).unwrap();
        assert!((figure.ground * 1e15 - ground).abs() < 1e-5, "{net} ground {}", figure.ground * 1e15);
        assert!((figure.others * 1e15 - others).abs() < 1e-5, "{net} other nets {}", figure.others * 1e15);
        assert_eq!(figure.partner, 0.0, "{net}");
    }

    // tia_fb holds neither gate line
    refused(&check(&feedback(), None), "cell tia_fb holds no net g8a, g8b");
}
