// The layout checks on the drawn cell, on the planted cases and on files that cannot be read.

use std::ffi::OsString;
use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

use tilesizer::check::{self, centroid, ring, Outcome};
use tilesizer::layout::tia_input::{self, PairSize};
use tilesizer::layout::{gds, iref, tia_core, tia_fb, Cell};
use tilesizer::size::circuit::Circuit;

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("check_cases");
    fs::create_dir_all(&dir).unwrap();
    dir.join(name)
}

/// A folder of its own under the scratch folder, emptied first
fn fresh(name: &str) -> PathBuf {
    let dir = scratch(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

/// The design file of the default request, which `make test` writes before the tests
fn design() -> PathBuf {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/tia/design.json");
    assert!(path.is_file(), "{} is missing; run make size first", path.display());
    path
}

fn tilesizer_check(path: &Path) -> Output {
    tilesizer_check_with(path, &design())
}

fn tilesizer_check_with(path: &Path, design: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_tilesizer")).args(["check", "tia", "--gds"]).arg(path).arg("--design").arg(design).output().unwrap()
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// Both cells as `tilesizer layout tia` draws them from the default design, with the input
/// pair of `size` or of the command's defaults
fn draw(path: &Path, size: Option<&PairSize>) -> PathBuf {
    let mut command = Command::new(env!("CARGO_BIN_EXE_tilesizer"));
    command.args(["layout", "tia", "--gds"]).arg(path).arg("--netlist").arg(path.with_extension("spice")).arg("--design").arg(design());
    if let Some(size) = size {
        command.arg("--fingers").arg(size.fingers.to_string()).arg("--w").arg(format!("{}n", size.w)).arg("--l").arg(format!("{}n", size.l));
    }
    let output = command.output().unwrap();
    assert!(output.status.success(), "tilesizer layout tia: {}", text(&output.stderr));
    path.to_path_buf()
}

fn draw_default(dir: &Path) -> PathBuf {
    draw(&dir.join("tia.gds"), None)
}

/// The detail of a passing pieces check, counted from the design file's resistors
fn designed_pieces() -> String {
    let file: serde_json::Value = serde_json::from_str(&fs::read_to_string(design()).unwrap()).unwrap();
    let mut chains: Vec<(String, String, String, usize)> = Vec::new();
    for resistor in file["resistors"].as_array().unwrap() {
        let (Some(chain), "tia_fb") = (resistor["chain"].as_str(), resistor["cell"].as_str().unwrap()) else { continue };
        let (plus, minus) = (resistor["plus"].as_str().unwrap(), resistor["minus"].as_str().unwrap());
        match chains.iter_mut().find(|c| c.0 == chain) {
            Some(c) => {
                c.2 = minus.to_string();
                c.3 += 1;
            }
            None => chains.push((chain.to_string(), plus.to_string(), minus.to_string(), 1)),
        }
    }
    chains.sort();
    let counts: Vec<String> = chains.iter().map(|(chain, top, far, count)| format!("{chain} {count} pieces from {top} to {far}")).collect();
    format!("{} as designed, every piece within 5 nm of its designed length, and 2 dummies with shorted heads", counts.join(", "))
}

/// What runs tests/cases/make_cases.py
enum Runner {
    /// A Python with the klayout module, such as $PYTHON_EXE
    Python(OsString),
    /// KLayout in batch mode, the program named here
    Klayout(OsString),
}

impl Runner {
    fn from_env() -> Runner {
        match std::env::var_os("PYTHON_EXE") {
            Some(python) if !python.is_empty() => Runner::Python(python),
            _ => Runner::Klayout("klayout".into()),
        }
    }
}

/// Runs the generator on `src` and returns the names of the cases that it wrote into `out`.
/// Every failure is one line.
fn plant_cases(runner: &Runner, src: &Path, out: &Path) -> Result<Vec<String>, String> {
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/make_cases.py");
    let (mut command, who) = match runner {
        Runner::Python(python) => {
            let mut command = Command::new(python);
            command.arg(&script).arg(format!("src={}", src.display())).arg(format!("out={}", out.display()));
            (command, format!("PYTHON_EXE={}", python.to_string_lossy()))
        }
        Runner::Klayout(program) => {
            let mut command = Command::new(program);
            command.args(["-b", "-r"]).arg(&script);
            command.arg("-rd").arg(format!("src={}", src.display())).arg("-rd").arg(format!("out={}", out.display()));
            (command, format!("{} -b (PYTHON_EXE is not set)", program.to_string_lossy()))
        }
    };
    let output = match command.output() {
        Ok(output) => output,
        Err(e) if e.kind() == ErrorKind::NotFound => {
            return Err(format!("the planted cases need a Python with the klayout module or KLayout, and {who} is not there"))
        }
        Err(e) => return Err(format!("{who} cannot be started: {e}")),
    };
    if !output.status.success() {
        // The message of a Python traceback and of KLayout's ERROR line both hold "Error"
        let stderr = text(&output.stderr);
        let reason = stderr
            .lines()
            .rev()
            .find(|line| line.contains("Error"))
            .or_else(|| stderr.lines().rev().find(|line| !line.trim().is_empty()))
            .unwrap_or("no message");
        return Err(format!("make_cases.py under {who} ended with {}: {}", output.status, reason.trim()));
    }
    let mut names = Vec::new();
    for line in text(&output.stdout).lines() {
        let Some(rest) = line.strip_prefix("make_cases: wrote ") else { continue };
        let path = PathBuf::from(rest.rsplit_once(" (").map_or(rest, |(path, _)| path));
        if path.parent() != Some(out) || !path.is_file() {
            return Err(format!("make_cases.py reported {} but wrote no such case in {}", path.display(), out.display()));
        }
        names.push(path.file_stem().unwrap().to_string_lossy().into_owned());
    }
    Ok(names)
}

/// A GDS cut at byte `at`, which must fall inside a record and not on a record boundary
fn cut_inside_record(bytes: &[u8], at: usize) -> Result<Vec<u8>, String> {
    let mut pos = 0;
    while pos < at {
        let Some(header) = bytes.get(pos..pos + 2) else {
            return Err(format!("the stream ends at byte {pos}, before the cut at {at}"));
        };
        let length = u16::from_be_bytes([header[0], header[1]]) as usize;
        if length < 4 {
            return Err(format!("a record of {length} bytes at byte {pos}"));
        }
        pos += length;
    }
    if pos == at {
        return Err(format!("the cut at byte {at} falls on a record boundary"));
    }
    Ok(bytes[..at].to_vec())
}

/// Byte at which the garbled case is cut
const GARBLE_AT: usize = 4096;

/// The bytes from the BGNSTR record of cell `name` to its ENDSTR record
fn cell_span(bytes: &[u8], name: &str) -> Result<(usize, usize), String> {
    const BGNSTR: u8 = 0x05;
    const STRNAME: u8 = 0x06;
    const ENDSTR: u8 = 0x07;
    let (mut pos, mut start, mut found) = (0, 0, false);
    while let Some(header) = bytes.get(pos..pos + 4) {
        let length = u16::from_be_bytes([header[0], header[1]]) as usize;
        if length < 4 || pos + length > bytes.len() {
            return Err(format!("a record of {length} bytes at byte {pos}"));
        }
        match header[2] {
            BGNSTR => start = pos,
            STRNAME => found = bytes[pos + 4..pos + length].split(|b| *b == 0).next() == Some(name.as_bytes()),
            ENDSTR if found => return Ok((start, pos)),
            _ => {}
        }
        pos += length;
    }
    Err(format!("no cell {name} in the stream"))
}

/// The planted cases and the garbled file, drawn once for every test of this file. The
/// generator must write exactly the cases of PLANTED, so a case that is not drawn fails here.
fn cases() -> &'static Path {
    static CASES: OnceLock<Result<PathBuf, String>> = OnceLock::new();
    let drawn = CASES.get_or_init(|| {
        let source = draw_default(&fresh("source"));
        let out = fresh("cases");
        let mut written = plant_cases(&Runner::from_env(), &source, &out)?;
        written.sort();
        let mut expected: Vec<String> = PLANTED.iter().map(|(name, _, _)| name.to_string()).collect();
        expected.sort();
        if written != expected {
            return Err(format!("make_cases.py wrote {written:?}, the planted cases are {expected:?}"));
        }
        let bytes = fs::read(&source).unwrap();
        fs::write(out.join("garbled.gds"), cut_inside_record(&bytes, GARBLE_AT)?).unwrap();
        // The same cut half way through the records of iref and of tia_core
        let (start, end) = cell_span(&bytes, iref::CELL)?;
        let middle = (start + end) / 2;
        let garbled = cut_inside_record(&bytes, middle).or_else(|_| cut_inside_record(&bytes, middle + 1))?;
        fs::write(out.join("garbled_iref.gds"), garbled).unwrap();
        let (start, end) = cell_span(&bytes, tia_core::CELL)?;
        let middle = (start + end) / 2;
        let garbled = cut_inside_record(&bytes, middle).or_else(|_| cut_inside_record(&bytes, middle + 1))?;
        fs::write(out.join("garbled_core.gds"), garbled).unwrap();
        Ok(out)
    });
    match drawn {
        Ok(out) => out,
        Err(e) => panic!("{e}"),
    }
}

fn case(name: &str) -> PathBuf {
    cases().join(format!("{name}.gds"))
}

/// The checks of tia_input alone, on a file drawn with a pair other than the design's
fn input_checks(path: &Path) -> [Outcome; 2] {
    let input = check::gds::load(path, tia_input::CELL, &check::layers()).unwrap();
    [ring::check(&input), centroid::check(&input, &centroid::INPUT)]
}

/// The pair of the design file, whose file holds every cell
fn design_pair() -> PairSize {
    PairSize::of(&Circuit::read(&design()).unwrap().input)
}

#[test]
fn drawn_cells_pass_every_check() {
    let path = draw(&scratch("design.gds"), None);
    let report = check::run(&path, &design()).unwrap();
    assert_eq!(report.outcomes.len(), 8, "{:?}", report.lines());
    assert_eq!(report.failures(), 0, "{:?}", report.lines());

    // Another pair is drawn without tia_core, so the whole check cannot run on its file
    for (name, size) in [
        ("default.gds", PairSize::default()),
        ("small.gds", PairSize { fingers: 4, w: 1000, l: 400 }),
        ("wide.gds", PairSize { fingers: 32, w: 2000, l: 1000 }),
    ] {
        assert_ne!(size, design_pair());
        let path = draw(&scratch(name), Some(&size));
        let err = format!("{:#}", check::run(&path, &design()).unwrap_err());
        assert!(err.contains(name) && err.contains("no cell tia_core"), "{err}");
        let [ring, centroid] = input_checks(&path);
        assert!(ring.passed && centroid.passed, "{size:?}: {ring:?} {centroid:?}");
        let per_device = format!("{} gates", size.fingers);
        let detail = &centroid.detail;
        assert!(detail.contains(&format!("A (inp) {per_device}")) && detail.contains(&format!("B (inn) {per_device}")), "{detail}");
        assert!(detail.contains("4 dummies"), "{detail}");
    }
}

/// The fingers of a device of the design file
fn designed_fingers(name: &str) -> u32 {
    let circuit = Circuit::read(&design()).unwrap();
    circuit.devices().into_iter().find(|d| d.name == name).unwrap_or_else(|| panic!("no {name} in the design")).geometry.fingers
}

/// The sinks in two rows and each drive row in one, every row between two dummies, with
/// every finger of the design and nothing of the instances in tia_core
#[test]
fn core_rows_pass_as_designed() {
    let path = draw(&scratch("core.gds"), None);
    let report = check::run(&path, &design()).unwrap();
    let sinks = report.outcome("centroid tia_core sinks").unwrap();
    assert!(sinks.passed, "{sinks:?}");
    let m3 = designed_fingers("M3a");
    assert_eq!(designed_fingers("M3b"), m3);
    for text in [format!("A (M3a) {m3} gates at"), format!("B (M3b) {m3} gates at"), "A minus B 0 nm in x and 0 nm in y".to_string(), format!("2 rows of {} gates, 4 dummies,", m3 + 2)] {
        assert!(sinks.detail.contains(&text), "no '{text}' in {}", sinks.detail);
    }
    for (half, out) in [("a", "outp"), ("b", "outn")] {
        let outcome = report.outcome(&format!("centroid tia_core drive {half}")).unwrap();
        assert!(outcome.passed, "{outcome:?}");
        let (m7, m9) = (designed_fingers(&format!("M7{half}")), designed_fingers(&format!("M9{half}")));
        let texts = [format!("A (M7{half}) {m7} gates at"), format!("B (M9{half}) {m9} gates at"), "A minus B 0 nm in x and 0 nm in y".to_string(), format!("1 row of {} gates, 2 dummies,", m7 + m9 + 2)];
        for text in texts {
            assert!(outcome.detail.contains(&text), "{out}: no '{text}' in {}", outcome.detail);
        }
    }
}

/// The sense-and-return rows are judged apart from `check tia`, and their figures are
/// printed here. The test asserts only that both rows were found and measured.
#[test]
fn sense_rows_report_their_offsets() {
    let path = draw(&scratch("sense.gds"), None);
    let report = check::sense(&path).unwrap();
    for line in report.lines() {
        eprintln!("{line}");
    }
    assert_eq!(report.outcomes.len(), 2, "{:?}", report.lines());
    for (half, feed, sense) in [("a", "M10b", "M8a"), ("b", "M10a", "M8b")] {
        let outcome = report.outcome(&format!("centroid tia_core sense {half}")).unwrap();
        let texts = [format!("A ({feed}) {} gates at", designed_fingers(feed)), format!("B ({sense}) {} gates at", designed_fingers(sense)), "nm in y; 1 row of".to_string(), "2 dummies".to_string()];
        for text in texts {
            assert!(outcome.detail.contains(&text), "no '{text}' in {}", outcome.detail);
        }
    }
    assert!(!check::run(&path, &design()).unwrap().outcomes.iter().any(|o| o.check.contains("sense")));
}

/// The fingers of MN1 and MN2 in the design file, and the length of R_s in nanometres
fn reference_design() -> (u64, u64, i64) {
    let file: serde_json::Value = serde_json::from_str(&fs::read_to_string(design()).unwrap()).unwrap();
    let fingers = |name: &str| file["devices"].as_array().unwrap().iter().find(|d| d["name"] == name).unwrap()["fingers"].as_u64().unwrap();
    let rs = file["resistors"].as_array().unwrap().iter().find(|r| r["name"] == "RS").unwrap();
    (fingers("MN1"), fingers("MN2"), (rs["l"].as_f64().unwrap() * 1e9).round() as i64)
}

/// Two rows of the reference pair, each MN2, MN1 and MN2 in pieces of Activ of their own
/// with a dummy at both ends, and R_s from rs to vss as long as the design file says
#[test]
fn reference_passes_as_designed() {
    let path = draw(&scratch("reference.gds"), None);
    let report = check::run(&path, &design()).unwrap();
    let (mn1, mn2, rs) = reference_design();
    let centroid = report.outcome("centroid iref").unwrap();
    assert!(centroid.passed, "{centroid:?}");
    let counts = format!("A (MN1) {mn1} gates at");
    assert!(centroid.detail.contains(&counts) && centroid.detail.contains(&format!("B (MN2) {mn2} gates at")), "{centroid:?}");
    assert!(centroid.detail.contains("A minus B 0 nm in x and 0 nm in y; 6 rows of"), "{centroid:?}");
    assert!(centroid.detail.contains("12 dummies, every row ends in a dummy at both sides"), "{centroid:?}");
    let pieces = report.outcome("pieces iref").unwrap();
    assert!(pieces.passed, "{pieces:?}");
    assert_eq!(pieces.detail, "RS 1 piece from rs to vss as designed, every piece within 5 nm of its designed length");
    assert!(rs % 10 == 0 && rs > 0, "{rs}");
}

#[test]
fn command_passes_the_drawn_cells() {
    let path = draw(&scratch("command.gds"), None);
    let output = tilesizer_check(&path);
    let stdout = text(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", text(&output.stderr));
    let lines: Vec<&str> = stdout.lines().collect();
    assert_eq!(lines.len(), 8, "{stdout}");
    let ring_gates = format!("closes around {} gates", 2 * design_pair().fingers + 4);
    assert!(lines[0].starts_with("ring: pass ") && lines[0].contains(&ring_gates), "{stdout}");
    assert!(lines[1].starts_with("centroid tia_input: pass ") && lines[1].contains("A minus B 0 nm in x and 0 nm in y"), "{stdout}");
    assert!(lines[2].starts_with("pieces tia_fb: pass ") && lines[2].ends_with(&designed_pieces()), "{stdout}");
    assert!(lines[3].starts_with("centroid iref: pass ") && lines[3].contains("A minus B 0 nm in x and 0 nm in y"), "{stdout}");
    assert!(lines[4].starts_with("pieces iref: pass ") && lines[4].contains("RS 1 piece from rs to vss as designed"), "{stdout}");
    for (line, group) in lines[5..].iter().zip(["sinks", "drive a", "drive b"]) {
        assert!(line.starts_with(&format!("centroid tia_core {group}: pass ")) && line.contains("A minus B 0 nm in x and 0 nm in y"), "{stdout}");
    }
}

/// The default design cuts each of the four chains into 5 pieces: 3 trim segments of one
/// piece and a fixed part of two
#[test]
fn reported_pieces_match_the_design_file() {
    let path = draw(&scratch("pieces.gds"), None);
    let report = check::run(&path, &design()).unwrap();
    let outcome = report.outcome("pieces tia_fb").unwrap();
    assert!(outcome.passed, "{outcome:?}");
    assert_eq!(outcome.detail, designed_pieces());
    for (chain, top, far) in [("r1a", "outp", "xa"), ("r1b", "outn", "xb"), ("rfa", "fbp", "inn"), ("rfb", "fbn", "inp")] {
        assert!(outcome.detail.contains(&format!("{chain} 5 pieces from {top} to {far}")), "{}", outcome.detail);
    }
}

/// The reported centroids against a hand calculation of the default row. A row holds
/// 16 fingers and 2 dummies of 0.5 um at a pitch of 0.88 um, with 0.34 um of outer
/// diffusion at each end, so it is 0.34 + 18 x 0.5 + 17 x 0.38 + 0.34 = 16.14 um wide.
/// Both devices sit at its middle, 8.07 um, and on the channel's centre line, y = 0.
#[test]
fn reported_centroid_matches_the_hand_calculation() {
    let path = draw(&scratch("hand.gds"), Some(&PairSize::default()));
    let [_, centroid] = input_checks(&path);
    let detail = &centroid.detail;
    assert!(detail.contains("A (inp) 16 gates at (8.07, 0) um"), "{detail}");
    assert!(detail.contains("B (inn) 16 gates at (8.07, 0) um"), "{detail}");
}

/// Each planted case of tests/cases: the check that must fail and what it must say
const PLANTED: [(&str, &str, &[&str]); 11] = [
    ("ring_gap", "ring", &["leaks out of the p+ ring", "x 5 nm at"]),
    ("no_ring", "ring", &["no p+ substrate ring"]),
    ("centroid_a_left", "centroid tia_input", &["A lies 10 nm left of B", "A minus B -10 nm in x"]),
    ("centroid_b_left", "centroid tia_input", &["B lies 10 nm left of A", "A minus B 10 nm in x"]),
    ("no_dummy", "centroid tia_input", &["the row at y", "begins with a gate on", "not a dummy"]),
    ("piece_fewer", "pieces tia_fb", &["r1a has 4 pieces drawn from outp to xa against 5 designed"]),
    ("piece_more", "pieces tia_fb", &["r1a has 6 pieces drawn from outp to xa against 5 designed"]),
    ("centroid_mn2_end", "centroid iref", &["the row at y", "begins with a gate of MN2 (B), not a dummy", "B lies", "nm left of A", "B (MN2) 64 gates"]),
    ("piece_long", "pieces tia_fb", &["r1a: piece 5 of 5 (R13a_2) at", "is drawn 8.115 um long against 7.73 um designed"]),
    ("centroid_tia_core_sink_swap", "centroid tia_core sinks", &["B lies", "nm left of A", "2 rows of", "4 dummies"]),
    ("centroid_tia_core_no_dummy", "centroid tia_core drive a", &["the row at y", "begins with a gate of M7a (A), not a dummy", "1 dummy"]),
];

#[test]
fn every_case_fails_its_own_check() {
    for (name, failing, messages) in PLANTED {
        let report = check::run(&case(name), &design()).unwrap();
        assert_eq!(report.outcomes.len(), 8, "{name}: {:?}", report.lines());
        for outcome in &report.outcomes {
            if outcome.check == failing {
                assert!(!outcome.passed, "{name}: {outcome:?}");
                for message in messages {
                    assert!(outcome.detail.contains(message), "{name}: no '{message}' in {}", outcome.detail);
                }
            } else {
                assert!(outcome.passed, "{name}: {outcome:?}");
            }
        }
    }
}

#[test]
fn command_fails_every_case() {
    for (name, failing, messages) in PLANTED {
        let output = tilesizer_check(&case(name));
        let stdout = text(&output.stdout);
        assert!(!output.status.success(), "{name}: {stdout}");
        let line = stdout.lines().find(|l| l.starts_with(&format!("{failing}: FAIL "))).unwrap_or_else(|| panic!("{name}: {stdout}"));
        assert!(line.contains(&format!("{name}.gds")) && line.contains(messages[0]), "{line}");
        assert!(text(&output.stderr).contains("1 of 8 checks failed"), "{name}");
    }
}

#[test]
fn generator_that_is_not_there_fails_in_one_line() {
    let src = scratch("unused.gds");
    for runner in [Runner::Python(scratch("no_python").into()), Runner::Klayout("no_klayout".into())] {
        let err = plant_cases(&runner, &src, &fresh("not_drawn")).unwrap_err();
        assert_eq!(err.lines().count(), 1, "{err}");
        assert!(err.contains("need a Python with the klayout module or KLayout") && err.contains("is not there"), "{err}");
    }
}

/// A source whose ring is open already cannot take the ring_gap patch
#[test]
fn generator_that_cannot_plant_fails_in_one_line() {
    let open_ring = case("ring_gap");
    let out = fresh("open_ring");
    let err = plant_cases(&Runner::from_env(), &open_ring, &out).unwrap_err();
    assert_eq!(err.lines().count(), 1, "{err}");
    assert!(err.contains("make_cases.py under") && err.contains("expected one closed p+ ring"), "{err}");
    assert!(!out.join("ring_gap.gds").exists());
}

#[test]
fn cut_must_fall_inside_a_record() {
    // Two records of 6 and 4 bytes
    let stream = [0, 6, 0, 2, 1, 2, 0, 4, 4, 0];
    assert_eq!(cut_inside_record(&stream, 3).unwrap(), &stream[..3]);
    assert_eq!(cut_inside_record(&stream, 7).unwrap(), &stream[..7]);
    assert!(cut_inside_record(&stream, 6).unwrap_err().contains("on a record boundary"));
    assert!(cut_inside_record(&stream, 10).unwrap_err().contains("on a record boundary"));
    assert!(cut_inside_record(&stream, 11).unwrap_err().contains("ends at byte 10"));
    assert!(cut_inside_record(&[0, 2, 0, 0], 3).unwrap_err().contains("a record of 2 bytes"));
}

#[test]
fn garbled_file_cannot_be_checked() {
    for name in ["garbled", "garbled_iref", "garbled_core"] {
        let path = case(name);
        let file = format!("{name}.gds");
        let err = format!("{:#}", check::run(&path, &design()).unwrap_err());
        assert!(err.contains(&file) && err.contains("inside a record") && err.contains("truncated"), "{err}");
        let output = tilesizer_check(&path);
        assert!(!output.status.success());
        assert!(output.stdout.is_empty());
        let stderr = text(&output.stderr);
        assert_eq!(stderr.lines().count(), 1, "{stderr}");
        assert!(stderr.contains(&file) && stderr.contains("truncated"), "{stderr}");
    }
}

#[test]
fn cell_is_found_by_its_name_record() {
    // BGNSTR, STRNAME "ab", ENDSTR, then STRNAME "iref" padded, ENDSTR
    let mut stream = vec![0, 4, 5, 2, 0, 6, 6, 6, b'a', b'b', 0, 4, 7, 0];
    stream.extend([0, 4, 5, 2, 0, 8, 6, 6, b'i', b'r', b'e', b'f', 0, 4, 7, 0]);
    assert_eq!(cell_span(&stream, "ab").unwrap(), (0, 10));
    assert_eq!(cell_span(&stream, "iref").unwrap(), (14, 26));
    assert!(cell_span(&stream, "tia_fb").unwrap_err().contains("no cell tia_fb"));
    assert!(cell_span(&stream[..22], "iref").unwrap_err().contains("a record of 8 bytes at byte 18"));
    assert!(cell_span(&stream[..16], "iref").unwrap_err().contains("no cell iref"));
}

#[test]
fn missing_file_cannot_be_checked() {
    let path = scratch("does_not_exist.gds");
    let err = format!("{:#}", check::run(&path, &design()).unwrap_err());
    assert!(err.contains("does_not_exist.gds") && err.contains("cannot read"), "{err}");
    let output = tilesizer_check(&path);
    assert!(!output.status.success());
    assert!(text(&output.stderr).contains("does_not_exist.gds"));
}

#[test]
fn empty_libraries_cannot_be_checked() {
    let no_cell = scratch("no_cell.gds");
    gds::write(&no_cell, "empty", &[]).unwrap();
    let err = format!("{:#}", check::run(&no_cell, &design()).unwrap_err());
    assert!(err.contains("no_cell.gds") && err.contains("holds no cell"), "{err}");

    let feedback = || tia_fb::draw(&Circuit::read(&design()).unwrap()).unwrap();
    let no_shapes = scratch("no_shapes.gds");
    gds::write(&no_shapes, "empty", &[Cell::new(tia_input::CELL), feedback()]).unwrap();
    let err = format!("{:#}", check::run(&no_shapes, &design()).unwrap_err());
    assert!(err.contains("no_shapes.gds") && err.contains("tia_input holds no shapes"), "{err}");
    let output = tilesizer_check(&no_shapes);
    assert!(!output.status.success());
    assert!(text(&output.stderr).contains("holds no shapes"));

    let other_cell = scratch("other_cell.gds");
    let mut cell = tia_input::draw(&PairSize::default()).unwrap();
    cell.name = "tia_other".to_string();
    gds::write(&other_cell, "tia", &[cell, feedback()]).unwrap();
    let err = format!("{:#}", check::run(&other_cell, &design()).unwrap_err());
    assert!(err.contains("no cell tia_input (the file holds tia_fb, tia_other)"), "{err}");

    let no_feedback = scratch("no_feedback.gds");
    gds::write(&no_feedback, "tia", &[tia_input::draw(&PairSize::default()).unwrap()]).unwrap();
    let err = format!("{:#}", check::run(&no_feedback, &design()).unwrap_err());
    assert!(err.contains("no_feedback.gds") && err.contains("no cell tia_fb (the file holds tia_input)"), "{err}");
    let output = tilesizer_check(&no_feedback);
    assert!(!output.status.success() && output.stdout.is_empty());
    assert!(text(&output.stderr).contains("no cell tia_fb"));

    let no_reference = scratch("no_reference.gds");
    gds::write(&no_reference, "tia", &[tia_input::draw(&PairSize::default()).unwrap(), feedback()]).unwrap();
    let err = format!("{:#}", check::run(&no_reference, &design()).unwrap_err());
    assert!(err.contains("no_reference.gds") && err.contains("no cell iref (the file holds tia_fb, tia_input)"), "{err}");
    let output = tilesizer_check(&no_reference);
    assert!(!output.status.success() && output.stdout.is_empty());
    let stderr = text(&output.stderr);
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(stderr.contains("no_reference.gds") && stderr.contains("no cell iref"), "{stderr}");

    // A reference without a single shape is refused like the other cells
    let empty_reference = scratch("empty_reference.gds");
    gds::write(&empty_reference, "tia", &[tia_input::draw(&PairSize::default()).unwrap(), feedback(), Cell::new(iref::CELL)]).unwrap();
    let err = format!("{:#}", check::run(&empty_reference, &design()).unwrap_err());
    assert!(err.contains("empty_reference.gds") && err.contains("cell iref holds no shapes"), "{err}");

    // So is a file without tia_core or with an empty one, and the sense rows too
    let reference = || iref::draw(&Circuit::read(&design()).unwrap()).unwrap();
    let no_core = scratch("no_core.gds");
    gds::write(&no_core, "tia", &[tia_input::draw(&PairSize::default()).unwrap(), feedback(), reference()]).unwrap();
    let err = format!("{:#}", check::run(&no_core, &design()).unwrap_err());
    assert!(err.contains("no_core.gds") && err.contains("no cell tia_core (the file holds iref, tia_fb, tia_input)"), "{err}");
    assert!(format!("{:#}", check::sense(&no_core).unwrap_err()).contains("no cell tia_core"));
    let output = tilesizer_check(&no_core);
    assert!(!output.status.success() && output.stdout.is_empty());
    let stderr = text(&output.stderr);
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(stderr.contains("no_core.gds") && stderr.contains("no cell tia_core"), "{stderr}");

    let empty_core = scratch("empty_core.gds");
    gds::write(&empty_core, "tia", &[tia_input::draw(&PairSize::default()).unwrap(), feedback(), reference(), Cell::new(tia_core::CELL)]).unwrap();
    let err = format!("{:#}", check::run(&empty_core, &design()).unwrap_err());
    assert!(err.contains("empty_core.gds") && err.contains("cell tia_core holds no shapes"), "{err}");
}

/// A design file that is missing, cut short or without its list of resistors stops the
/// check with one line naming the file, before any verdict is printed
#[test]
fn unreadable_design_file_cannot_be_checked() {
    let gds = draw_default(&fresh("design_cases"));
    let dir = gds.parent().unwrap();
    let missing = dir.join("missing.json");
    let garbled = dir.join("garbled.json");
    fs::write(&garbled, &fs::read(design()).unwrap()[..500]).unwrap();
    let no_list = dir.join("no_list.json");
    fs::write(&no_list, "{\"circuit\": {}}\n").unwrap();
    for (path, phrase) in [(&missing, "cannot read the design file"), (&garbled, "not a design file (EOF while parsing"), (&no_list, "missing field `resistors`")] {
        let err = format!("{:#}", check::run(&gds, path).unwrap_err());
        assert!(err.contains(&path.display().to_string()) && err.contains(phrase), "{err}");
        let output = tilesizer_check_with(&gds, path);
        assert!(!output.status.success() && output.stdout.is_empty(), "{}", text(&output.stdout));
        let stderr = text(&output.stderr);
        assert_eq!(stderr.lines().count(), 1, "{stderr}");
        assert!(stderr.contains(&path.display().to_string()) && stderr.contains(phrase), "{stderr}");
    }

    // A design that lists no resistor is read, and both pieces checks fail
    let no_chain = dir.join("no_chain.json");
    fs::write(&no_chain, "{\"resistors\": []}\n").unwrap();
    let report = check::run(&gds, &no_chain).unwrap();
    for cell in ["tia_fb", "iref"] {
        let outcome = report.outcome(&format!("pieces {cell}")).unwrap();
        assert!(!outcome.passed && outcome.detail == format!("the design file lists no chain of {cell}"), "{outcome:?}");
    }
    let output = tilesizer_check_with(&gds, &no_chain);
    assert!(!output.status.success());
    assert!(text(&output.stderr).contains("2 of 8 checks failed"));
}
