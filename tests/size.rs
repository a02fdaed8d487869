//! `tilesizer size tia` and `tilesizer check op` as a user runs them, on the full tables of build/lut.

mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use serde_json::Value;

const CORNERS: [&str; 6] = ["tt", "ss_hot", "ss_cold", "ff_cold", "sf_hot", "fs_cold"];
const SUBCIRCUITS: [&str; 5] = ["iref", "tia_core", "tia", "tia_input", "tia_fb"];
const KIT_DEVICES: [&str; 4] = ["sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"];
const DEFAULT: [&str; 10] = ["--rf", "5k", "--cpd", "5p", "--ib", "40u", "--x", "0.1", "--k", "7"];

/// The drive transistor, whose I_D ngspice matches to well under 1%
const RAISED: &str = "M7a";

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("size").join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn top() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The paths in the case files are taken from the top of the repository
fn tilesizer(args: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_tilesizer"));
    command.current_dir(top()).args(args);
    command
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// The default request, with the tables of build/lut, into `out`
fn size_default(out: &Path) -> Output {
    let output = tilesizer(&[&["size", "tia"], &DEFAULT[..], &["--lut", "build/lut", "--out"]].concat()).arg(out).output().unwrap();
    assert!(output.status.success(), "size failed: {}", text(&output.stderr));
    output
}

fn check_op(netlist: &Path, design: &Path) -> Output {
    tilesizer(&["check", "op", "--netlist"]).arg(netlist).arg("--design").arg(design).output().unwrap()
}

/// Every file below `dir`, relative to it, sorted
fn files(dir: &Path) -> Vec<String> {
    let mut found = Vec::new();
    let mut pending = vec![dir.to_path_buf()];
    while let Some(folder) = pending.pop() {
        for entry in fs::read_dir(&folder).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                pending.push(path);
            } else {
                found.push(path.strip_prefix(dir).unwrap().to_string_lossy().into_owned());
            }
        }
    }
    found.sort();
    found
}

/// The element and subcircuit lines of a netlist, with continuation lines joined
fn statements(netlist: &str) -> Vec<String> {
    let mut joined: Vec<String> = Vec::new();
    for line in netlist.lines() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), joined.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => joined.push(line.to_string()),
        }
    }
    joined
}

/// One bad request of tests/cases/size: its arguments and the phrase of its error
struct Case {
    name: String,
    args: String,
    says: String,
}

fn cases() -> Vec<Case> {
    let folder = top().join("tests/cases/size");
    let mut cases = Vec::new();
    for entry in fs::read_dir(&folder).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().map_or(true, |ext| ext != "case") {
            continue;
        }
        let name = path.file_stem().unwrap().to_string_lossy().into_owned();
        let content = fs::read_to_string(&path).unwrap();
        let lines: Vec<&str> = content.lines().filter(|line| !line.starts_with('#')).collect();
        assert!(lines.len() == 2 && lines.iter().all(|line| !line.trim().is_empty()), "{}: want the arguments and the phrase on two lines after the comments", path.display());
        cases.push(Case { name, args: lines[0].to_string(), says: lines[1].to_string() });
    }
    cases.sort_by(|a, b| a.name.cmp(&b.name));
    assert!(!cases.is_empty(), "no .case file in {}", folder.display());
    cases
}

#[test]
fn bad_requests_fail_with_one_line_and_write_nothing() {
    for case in cases() {
        let dir = scratch(&format!("refused_{}", case.name));
        let out = dir.join("out");
        let empty = dir.join("empty");
        fs::create_dir_all(&out).unwrap();
        fs::create_dir_all(&empty).unwrap();

        // {empty} stands for a folder without tables
        let empty = empty.to_string_lossy();
        let args: Vec<String> = case.args.split_whitespace().map(|arg| arg.replace("{empty}", &empty)).collect();
        let says = case.says.replace("{empty}", &empty);

        let output = tilesizer(&["size", "tia"]).args(&args).arg("--out").arg(&out).output().unwrap();
        let stderr = text(&output.stderr);
        assert!(!output.status.success(), "{}: accepted: {stderr}", case.name);
        assert_eq!(stderr.lines().count(), 1, "{}: not one line: {stderr}", case.name);
        assert!(stderr.contains(&says), "{}: '{says}' missing from: {stderr}", case.name);
        // a refusal names a target in rounded values, never a negative or unrounded length
        assert!(!stderr.contains("length of -") && !stderr.contains("00000000"), "{}: {stderr}", case.name);
        assert!(files(&out).is_empty(), "{}: files left in {}: {:?}", case.name, out.display(), files(&out));
    }
}

#[test]
fn default_request_writes_its_files_and_six_corners() {
    let out = scratch("default");
    let output = size_default(&out);
    assert_eq!(
        files(&out),
        [
            "netlist/tia_fb.spice",
            "tia.spice",
            "tia/benches/ac.sp",
            "tia/benches/dc.sp",
            "tia/benches/loop.sp",
            "tia/benches/noise.sp",
            "tia/benches/startup.sp",
            "tia/benches/startup_zero.sp",
            "tia/benches/tran.sp",
            "tia/design.json",
            "tia/report.md",
            "xschem/tia.sym"
        ]
    );

    // one row of the table for each corner, and the proof's own table of its candidate,
    // indented, with the estimate and the bench at each corner
    let stdout = text(&output.stdout);
    let rows: Vec<&str> = stdout.lines().filter(|line| !line.starts_with(' ')).filter_map(|line| line.split_whitespace().next()).filter(|word| CORNERS.contains(word)).collect();
    assert_eq!(rows, CORNERS, "{stdout}");
    let proved: Vec<&str> = stdout.lines().filter(|line| line.starts_with("  ") && line.contains("recovery estimate")).filter_map(|line| line.split_whitespace().next()).collect();
    assert_eq!(proved, CORNERS, "{stdout}");
    assert!(stdout.contains("proof of candidate 1: ") && stdout.contains("\n  passed\n"), "{stdout}");
}

#[test]
fn netlist_holds_only_kit_devices() {
    let out = scratch("netlist");
    size_default(&out);
    let netlist = fs::read_to_string(out.join("tia.spice")).unwrap();
    let statements = statements(&netlist);

    // subcircuits
    let defined: Vec<&str> = statements.iter().filter(|line| line.to_ascii_lowercase().starts_with(".subckt")).filter_map(|line| line.split_whitespace().nth(1)).collect();
    for name in SUBCIRCUITS {
        assert!(defined.contains(&name), ".subckt {name} missing from:\n{netlist}");
    }

    // elements
    for line in statements.iter().filter(|line| !line.starts_with('.')) {
        let first = line.chars().next().unwrap().to_ascii_uppercase();
        assert!(!"VIEFGHBCR".contains(first), "source, controlled source or passive element: {line}");
        assert_eq!(first, 'X', "not a subcircuit instance: {line}");

        let words: Vec<String> = line.split_whitespace().map(str::to_ascii_lowercase).collect();
        let model = words.iter().take_while(|word| !word.contains('=')).last().unwrap();
        if SUBCIRCUITS.contains(&model.as_str()) {
            continue;
        }
        assert!(KIT_DEVICES.contains(&model.as_str()), "'{model}' is not a kit device: {line}");
        for word in words.iter().filter(|word| word.starts_with("m=")) {
            assert_eq!(word, "m=1", "multiplier other than 1: {line}");
        }
    }
}

/// The lines from `.subckt NAME` to `.ends NAME`
fn subcircuit_lines<'a>(text: &'a str, name: &str) -> Vec<&'a str> {
    let open = format!(".subckt {name} ");
    let close = format!(".ends {name}");
    let lines: Vec<&str> = text.lines().skip_while(|line| !line.starts_with(&open)).collect();
    match lines.iter().position(|line| line.trim() == close) {
        Some(end) => lines[..=end].to_vec(),
        None => Vec::new(),
    }
}

#[test]
fn feedback_network_file_is_the_subcircuit_of_the_schematic() {
    let out = scratch("tia_fb");
    size_default(&out);
    let whole = fs::read_to_string(out.join("tia.spice")).unwrap();
    let alone = fs::read_to_string(out.join("netlist/tia_fb.spice")).unwrap();
    let inside = subcircuit_lines(&whole, "tia_fb");
    assert!(inside.len() > 2, "no tia_fb in:\n{whole}");
    assert_eq!(inside, subcircuit_lines(&alone, "tia_fb"));
    // tia_core holds it as an instance with the ports in the same order
    let core = subcircuit_lines(&whole, "tia_core");
    assert!(core.contains(&"Xfb outp outn fbp fbn xa xb inp inn trim0 trim1 trim2 vss tia_fb"), "{core:?}");
    assert!(subcircuit_lines("x\n.subckt tia_fb a b\nR1 a b 1\n", "tia_fb").is_empty(), "an unclosed subcircuit is not a subcircuit");
}

#[test]
fn operating_points_match_the_design() {
    let dir = scratch("op");
    let out = dir.join("out");
    size_default(&out);
    let netlist = out.join("tia.spice");
    let design = out.join("tia/design.json");

    let output = check_op(&netlist, &design);
    assert!(output.status.success(), "{}{}", text(&output.stdout), text(&output.stderr));

    // The same design with the tt I_D of one device raised
    let original: Value = serde_json::from_str(&fs::read_to_string(&design).unwrap()).unwrap();
    let raised = |factor: f64| {
        let mut copy = original.clone();
        let device = copy["devices"].as_array_mut().unwrap().iter_mut().find(|device| device["name"] == RAISED).unwrap_or_else(|| panic!("{RAISED} missing from {}", design.display()));
        assert_eq!(device["role"], "active", "{RAISED} is not compared as an active device");
        let id = device["corners"]["tt"]["id"].as_f64().unwrap();
        device["corners"]["tt"]["id"] = Value::from(id * factor);
        let folder = dir.join(format!("raised_{:.0}", (factor - 1.0) * 100.0));
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join("design.json");
        fs::write(&path, serde_json::to_string_pretty(&copy).unwrap()).unwrap();
        path
    };

    let output = check_op(&netlist, &raised(1.2));
    let stdout = text(&output.stdout);
    assert!(!output.status.success(), "20% passed: {stdout}");
    let named: Vec<&str> = stdout.lines().filter(|line| line.contains(" I_D ") && line.contains(" expected (")).filter_map(|line| line.split_whitespace().nth(1)).collect();
    assert_eq!(named, [RAISED], "{stdout}");

    let output = check_op(&netlist, &raised(1.1));
    assert!(output.status.success(), "10% failed: {}{}", text(&output.stdout), text(&output.stderr));
}

#[test]
fn same_request_writes_same_files() {
    let first = scratch("first");
    let second = scratch("second");
    size_default(&first);
    size_default(&second);
    for file in ["tia.spice", "tia/design.json"] {
        assert!(fs::read(first.join(file)).unwrap() == fs::read(second.join(file)).unwrap(), "{file} differs between two runs");
    }
}

/// Finger width, length and finger count of a device of a netlist, from its w, l and ng
fn fingers(netlist: &str, device: &str) -> (f64, f64, u32) {
    let line = statements(netlist).into_iter().find(|line| line.split_whitespace().next() == Some(&format!("X{device}"))).unwrap_or_else(|| panic!("no X{device}"));
    let value = |key: &str| -> String {
        line.split_whitespace().find_map(|word| word.strip_prefix(key)).unwrap_or_else(|| panic!("no {key} in {line}")).trim_end_matches('u').to_string()
    };
    let ng: u32 = value("ng=").parse().unwrap();
    (value("w=").parse::<f64>().unwrap() / ng as f64, value("l=").parse().unwrap(), ng)
}

/// The finger counts of a shared pair in both halves, (device, copy), with the finger width
/// and length held equal
fn shared_pair(netlist: &str, device: &str, copy: &str) -> (u32, u32) {
    let mut counts = Vec::new();
    for half in ["a", "b"] {
        let (w, l, ng) = fingers(netlist, &format!("{device}{half}"));
        let (w_copy, l_copy, ng_copy) = fingers(netlist, &format!("{copy}{half}"));
        assert!((w - w_copy).abs() < 1e-3 && l == l_copy, "{device}{half} {w} um by {l} um, {copy}{half} {w_copy} um by {l_copy} um");
        assert!(ng % 2 == 0 && ng_copy % 2 == 0, "{device}{half} {ng}, {copy}{half} {ng_copy}");
        counts.push((ng, ng_copy));
    }
    assert_eq!(counts[0], counts[1]);
    counts[0]
}

fn size_request(out: &Path, args: &[&str]) -> String {
    let output = tilesizer(&[&["size", "tia"], args, &["--lut", "build/lut", "--out"]].concat()).arg(out).output().unwrap();
    assert!(output.status.success(), "size {args:?} failed: {}", text(&output.stderr));
    fs::read_to_string(out.join("tia.spice")).unwrap()
}

#[test]
fn shared_rows_hold_even_fingers_at_the_designed_ratio() {
    let out = scratch("shared_default");
    let netlist = size_request(&out, &DEFAULT);
    assert_eq!(shared_pair(&netlist, "M7", "M9"), (20, 2));
    assert_eq!(shared_pair(&netlist, "M8", "M10"), (2, 14));

    // M3a and M3b at even counts of one geometry, and M3r at the mirror's ratio
    let (w3, l3, ng3) = fingers(&netlist, "M3a");
    assert_eq!(fingers(&netlist, "M3b"), (w3, l3, ng3));
    assert_eq!(ng3 % 2, 0, "M3 has {ng3} fingers");
    let (w3r, _, ng3r) = fingers(&netlist, "M3r");
    let design: Value = serde_json::from_str(&fs::read_to_string(out.join("tia/design.json")).unwrap()).unwrap();
    let units = design["circuit"]["tail_units"].as_f64().unwrap();
    let ratio = w3 * ng3 as f64 / (w3r * ng3r as f64);
    assert!((ratio / (units / 2.0) - 1.0).abs() < 0.01, "M3 over M3r {ratio}, want {}", units / 2.0);
}

#[test]
fn shared_rows_at_other_ratios() {
    // X = 0.05 with K = 12 is refused by the proof (size_refusals below), so its shared
    // rows are read from the first candidate of the search
    let netlist = tilesizer::netlist::tia(&common::first_candidate("x005"), "x005");
    assert_eq!(shared_pair(&netlist, "M7", "M9"), (40, 2));
    assert_eq!(shared_pair(&netlist, "M8", "M10"), (2, 24));

    // 0.09 has no pair of at most 64 fingers; 2 of 22 (0.0909) is the nearest. K = 6.5 is
    // refused by the proof, so its rows come from the first candidate, and the report that
    // states the drawn ratios comes from K = 7.5, which is proved
    let netlist = tilesizer::netlist::tia(&common::first_candidate("x009"), "x009");
    assert_eq!(shared_pair(&netlist, "M7", "M9"), (22, 2));
    assert_eq!(shared_pair(&netlist, "M8", "M10"), (4, 26));
    let out = scratch("shared_awkward");
    let netlist = size_request(&out, &["--x", "0.09", "--k", "7.5"]);
    assert_eq!(shared_pair(&netlist, "M7", "M9"), (22, 2));
    assert_eq!(shared_pair(&netlist, "M8", "M10"), (4, 30));
    let report = fs::read_to_string(out.join("tia/report.md")).unwrap();
    assert!(report.contains("| drawn M9/M7 and M10/M8, even fingers of one width in each shared row | 2/22 = 0.0909, 30/4 = 7.5000 |"), "{report}");
}
