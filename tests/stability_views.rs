//! `tilesizer check stability` on the schematic and, with `--extracted`, on a stand-in for
//! the extracted block: the schematic with the sizing's wiring allowances drawn as
//! capacitors to vss inside tia_core.

mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Output;

use tilesizer::size::{WIRING_CHAIN, WIRING_GATE, WIRING_INPUT, WIRING_OUTPUT, WIRING_X};

/// The bench's loss of margin from the allowances against the sizing's, in degrees
const LOSS_TOLERANCE: f64 = 1.0;

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("stability_views").join(name);
    let _ = fs::remove_dir_all(&dir);
    dir
}

fn stability(netlist: &Path, design: &Path, extracted: bool) -> Output {
    let mut command = std::process::Command::new(env!("CARGO_BIN_EXE_tilesizer"));
    command.args(["check", "stability", "--netlist"]).arg(netlist).arg("--design").arg(design);
    if extracted {
        command.arg("--extracted");
    }
    command.output().unwrap()
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// The measured and the expected margin of the check's first line
fn margins(output: &Output) -> (f64, f64) {
    let stdout = text(&output.stdout);
    let line = stdout.lines().next().unwrap_or_else(|| panic!("no output: {}", text(&output.stderr)));
    let numbers: Vec<f64> = line.split_whitespace().filter_map(|word| word.parse().ok()).collect();
    assert!(numbers.len() >= 2, "{line}");
    (numbers[0], numbers[1])
}

/// The feedback network's instance in tia_core and the same with its chains' top ends moved
/// to nets of their own, where the wiring resistance joins them
const FB_INSTANCE: &str = "\nXfb outp outn fbp fbn xa xb inp inn ";
const FB_WIRED: &str = "\nXfb outp_w outn_w fbp_w fbn_w xa xb inp inn ";

/// The schematic with every allowance on its nets in both halves: a capacitor to vss on each
/// node, and a resistor in series with each chain of R1 and Rf at its output end
fn wired(schematic: &str) -> String {
    let mut allowances = String::new();
    for (nets, c) in [(["inp", "inn"], WIRING_INPUT), (["xa", "xb"], WIRING_X), (["outp", "outn"], WIRING_OUTPUT), (["g8a", "g8b"], WIRING_GATE)] {
        for net in nets {
            allowances.push_str(&format!("Cwire_{net} {net} vss {:.0}f\n", c * 1e15));
        }
    }
    for net in ["outp", "outn", "fbp", "fbn"] {
        allowances.push_str(&format!("Rwire_{net} {net} {net}_w {WIRING_CHAIN}\n"));
    }
    assert!(schematic.contains("\n.ends tia_core") && schematic.matches(FB_INSTANCE).count() == 1, "no tia_core with one Xfb in the schematic");
    schematic.replacen(FB_INSTANCE, FB_WIRED, 1).replacen("\n.ends tia_core", &format!("\n{allowances}.ends tia_core"), 1)
}

#[test]
fn each_view_is_held_to_its_own_margin() {
    let dir = scratch("views");
    let out = dir.join("size");
    let text_design = common::size_default(&out).unwrap_or_else(|e| panic!("{e}"));
    let design_file: serde_json::Value = serde_json::from_str(&text_design).unwrap();
    let tt = design_file["corners"].as_array().unwrap().iter().find(|c| c["corner"] == "tt").expect("a tt corner");
    let expected = tt["phase_margin_expected"].as_f64().unwrap();
    let expected_schematic = tt["phase_margin_expected_schematic"].as_f64().unwrap();
    let design = out.join("tia/design.json");
    let schematic = out.join("tia.spice");
    let stand_in = dir.join("wired.spice");
    fs::write(&stand_in, wired(&fs::read_to_string(&schematic).unwrap())).unwrap();

    let bare = stability(&schematic, &design, false);
    assert!(bare.status.success(), "{}{}", text(&bare.stdout), text(&bare.stderr));
    let (bare_measured, bare_expected) = margins(&bare);
    assert_eq!(format!("{bare_expected:.1}"), format!("{expected_schematic:.1}"));

    let drawn = stability(&stand_in, &design, true);
    assert!(drawn.status.success(), "{}{}", text(&drawn.stdout), text(&drawn.stderr));
    let (drawn_measured, drawn_expected) = margins(&drawn);
    assert_eq!(format!("{drawn_expected:.1}"), format!("{expected:.1}"));
    assert!(text(&drawn.stdout).contains("expected with the wiring allowances"), "{}", text(&drawn.stdout));

    // the allowances cost the bench about what they cost the sizing
    let (bench_loss, sizing_loss) = (bare_measured - drawn_measured, expected_schematic - expected);
    println!("stability: the allowances take {bench_loss:.1} deg on the bench and {sizing_loss:.1} deg in the sizing");
    assert!(sizing_loss > 0.0 && (bench_loss - sizing_loss).abs() <= LOSS_TOLERANCE, "{bench_loss:.2} deg on the bench, {sizing_loss:.2} deg in the sizing");
}

#[test]
fn extracted_netlist_without_iref_fails() {
    let dir = scratch("no_iref");
    let out = dir.join("size");
    common::size_default(&out).unwrap_or_else(|e| panic!("{e}"));
    let schematic = fs::read_to_string(out.join("tia.spice")).unwrap();
    let core_only = dir.join("core.spice");
    fs::write(&core_only, schematic.replace(".subckt iref ", ".subckt iref_moved ")).unwrap();
    for extracted in [false, true] {
        let output = stability(&core_only, &out.join("tia/design.json"), extracted);
        let stderr = text(&output.stderr);
        assert!(!output.status.success(), "passed: {}", text(&output.stdout));
        assert_eq!(stderr.lines().count(), 1, "{stderr}");
        assert!(stderr.contains("defines no subcircuit iref, which the loop bench needs with tia_core and iref"), "{stderr}");
    }
}

#[test]
fn extracted_is_for_the_stability_check_alone() {
    let dir = scratch("flag");
    for what in ["supply", "op"] {
        let output = std::process::Command::new(env!("CARGO_BIN_EXE_tilesizer")).args(["check", what, "--extracted", "--design"]).arg(dir.join("design.json")).output().unwrap();
        assert!(!output.status.success());
        assert!(text(&output.stderr).contains("--extracted applies to check stability alone"), "{}", text(&output.stderr));
    }
}
