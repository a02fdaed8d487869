//! ngspice in batch mode. Each run gets a folder of its own holding the deck and a copy of
//! the kit's .spiceinit, which loads the OSDI models, and runs with one thread. Output comes
//! back through `wrdata`, and a fault in it is reported with the file and the line.

use std::ffi::OsString;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};

use crate::pdk;

pub const DECK: &str = "deck.sp";
pub const LOG: &str = "ngspice.log";

/// The ngspice that runs the decks: $NGSPICE where set, else the one on PATH.
pub fn program() -> OsString {
    std::env::var_os("NGSPICE").filter(|p| !p.is_empty()).unwrap_or_else(|| "ngspice".into())
}

/// The first line of `ngspice -v`, which also tells that ngspice can be started.
pub fn version() -> Result<String> {
    let program = program();
    let output = Command::new(&program)
        .arg("-v")
        .output()
        .map_err(|e| anyhow!("cannot start ngspice ({}): {e}", Path::new(&program).display()))?;
    let text = String::from_utf8_lossy(&output.stdout);
    match text.lines().map(|line| line.trim_matches(|c: char| c == '*' || c.is_whitespace())).find(|l| !l.is_empty()) {
        Some(line) if output.status.success() => Ok(line.to_string()),
        _ => bail!("{} -v printed no version", Path::new(&program).display()),
    }
}

/// A prepared simulator: ngspice and the kit's .spiceinit.
pub struct Ngspice {
    program: OsString,
    kit_root: PathBuf,
    spiceinit: PathBuf,
}

impl Ngspice {
    pub fn new() -> Result<Self> {
        let kit = pdk::kit_root()?;
        let spiceinit = kit.join("libs.tech/ngspice/.spiceinit");
        if !spiceinit.is_file() {
            bail!("{} is missing, so the kit's OSDI models cannot be loaded", spiceinit.display());
        }
        let kit_root = kit.parent().expect("the kit sits inside PDK_ROOT").to_path_buf();
        Ok(Ngspice { program: program(), kit_root, spiceinit })
    }

    /// Write the deck into `folder` and run it there. The folder is made afresh.
    pub fn run(&self, folder: &Path, deck: &str) -> Result<()> {
        if folder.exists() {
            fs::remove_dir_all(folder).with_context(|| format!("cannot clear {}", folder.display()))?;
        }
        fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
        let deck_path = folder.join(DECK);
        fs::write(&deck_path, deck).with_context(|| format!("cannot write {}", deck_path.display()))?;
        fs::copy(&self.spiceinit, folder.join(".spiceinit"))
            .with_context(|| format!("cannot copy {}", self.spiceinit.display()))?;

        // HOME points at the run folder so that no .spiceinit of the user's changes the run
        let output = Command::new(&self.program)
            .args(["-b", DECK])
            .current_dir(folder)
            .env("PDK_ROOT", &self.kit_root)
            .env("PDK", pdk::KIT)
            .env("HOME", folder.canonicalize()?)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .map_err(|e| anyhow!("cannot start ngspice ({}): {e}", Path::new(&self.program).display()))?;

        let mut log = output.stdout;
        log.extend_from_slice(&output.stderr);
        let log_path = folder.join(LOG);
        fs::write(&log_path, &log).with_context(|| format!("cannot write {}", log_path.display()))?;
        let log = String::from_utf8_lossy(&log);
        if let Some(line) = fault_line(&log) {
            bail!("ngspice failed on {}: {line}", deck_path.display());
        }
        if !output.status.success() {
            bail!("ngspice failed on {} with {} (log in {})", deck_path.display(), output.status, log_path.display());
        }
        Ok(())
    }
}

/// The first line of an ngspice log that reports a failure. ngspice in batch mode exits 0
/// after many errors, such as a vector that does not exist, so the log is read as well.
pub fn fault_line(log: &str) -> Option<&str> {
    log.lines().map(str::trim).find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.starts_with("error")
            || lower.starts_with("fatal")
            || lower.contains("simulation(s) aborted")
            || lower.starts_with("doanalyses:")
            || lower.contains("could not find")
            || lower.contains("unable to find")
            || lower.contains("no such file")
            || lower.contains("transient op started")
    })
}

/// The value of the one `print` line of a scalar `name` in an ngspice log, which ngspice-45
/// writes as `m1a_id = 7.6759972e-05`, or None when the log holds no such line. A line that
/// names the vector but holds no single finite number, and a second line of it, are errors.
pub fn printed(log: &str, name: &str) -> Result<Option<f64>> {
    let found = printed_lines(log, name)?;
    if let [(_, first), (_, second), ..] = found[..] {
        bail!("ngspice log line {second}: {name} printed a second time (first on line {first})");
    }
    Ok(found.first().map(|(value, _)| *value))
}

/// Every value of `name` that a log prints as `name = number`, in order. A line that names
/// it and holds no single finite number is an error, as in `printed`.
pub fn printed_all(log: &str, name: &str) -> Result<Vec<f64>> {
    Ok(printed_lines(log, name)?.into_iter().map(|(value, _)| value).collect())
}

/// The values and line numbers of every line `name = number`
fn printed_lines(log: &str, name: &str) -> Result<Vec<(f64, usize)>> {
    let mut found = Vec::new();
    for (index, line) in log.lines().enumerate() {
        let number = index + 1;
        let line = line.trim();
        let head = line.split(|c: char| c.is_whitespace() || c == '=').next().unwrap_or("");
        if head != name {
            continue;
        }
        let value = line[head.len()..]
            .trim_start()
            .strip_prefix('=')
            .map(str::trim)
            .filter(|text| !text.contains(char::is_whitespace))
            .and_then(|text| text.parse::<f64>().ok())
            .ok_or_else(|| anyhow!("ngspice log line {number}: '{line}' does not hold one number"))?;
        if !value.is_finite() {
            bail!("ngspice log line {number}: '{line}' is not a finite value");
        }
        found.push((value, number));
    }
    Ok(found)
}

/// A bench deck made runnable at one corner, as signoff runs it: the deck's title, the
/// corner's model sections and temperature, the supply as the parameter vdd, the netlist
/// and then the rest of the deck
pub fn bench_at(deck: &str, netlist: &Path, corner: &pdk::Corner) -> Result<String> {
    let Some((title, rest)) = deck.split_once('\n') else { bail!("the bench deck has no title line") };
    let netlist = netlist.canonicalize().map_err(|e| anyhow!("cannot find {}: {e}", netlist.display()))?;
    Ok(format!("{title} at {}\n{}.param vdd={}\n.include {}\n{rest}", corner.name, corner.deck_lines(), corner.vdd, netlist.display()))
}

/// Runs a bench deck file at one corner in `folder` and returns its log
pub fn run_bench(ngspice: &Ngspice, folder: &Path, deck: &Path, netlist: &Path, corner: &pdk::Corner) -> Result<String> {
    let text = fs::read_to_string(deck).with_context(|| format!("cannot read {}; run tilesizer size tia first", deck.display()))?;
    ngspice.run(folder, &bench_at(&text, netlist, corner)?)?;
    let log = folder.join(LOG);
    fs::read_to_string(&log).with_context(|| format!("cannot read {}", log.display()))
}

/// Columns read back from a `wrdata` file written with `wr_singlescale` and `wr_vecnames`.
#[derive(Debug)]
pub struct Data {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Data {
    pub fn column(&self, name: &str) -> Option<usize> {
        self.names.iter().position(|n| n == name)
    }
}

/// Read a `wrdata` file and hold it to the columns and the number of rows that the deck
/// asked for. Every fault names the file and the line.
pub fn read_wrdata(path: &Path, columns: &[&str], rows: usize) -> Result<Data> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_wrdata(&text, columns, Some(rows)).map_err(|e| anyhow!("{}: {e}", path.display()))
}

/// Read a `wrdata` file whose length the deck does not fix, such as a transient run with
/// its own time steps. At least one row must be there.
pub fn read_wrdata_any(path: &Path, columns: &[&str]) -> Result<Data> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_wrdata(&text, columns, None).map_err(|e| anyhow!("{}: {e}", path.display()))
}

fn parse_wrdata(text: &str, columns: &[&str], expect_rows: Option<usize>) -> Result<Data> {
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
    let Some((_, header)) = lines.next() else { bail!("empty, no header line") };
    let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
    if names != columns {
        bail!("line 1: header is '{}', expected '{}'", names.join(" "), columns.join(" "));
    }

    let mut rows = Vec::with_capacity(expect_rows.unwrap_or(0));
    for (index, line) in lines {
        let number = index + 1;
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != columns.len() {
            bail!("line {number}: {} values, expected {}", fields.len(), columns.len());
        }
        let mut row = Vec::with_capacity(fields.len());
        for field in fields {
            match field.parse::<f64>() {
                Ok(value) if value.is_finite() => row.push(value),
                _ => bail!("line {number}: '{field}' is not a number"),
            }
        }
        rows.push(row);
    }
    match expect_rows {
        Some(expect) if rows.len() != expect => bail!("{} rows of data, expected {expect}", rows.len()),
        None if rows.is_empty() => bail!("no rows of data"),
        _ => Ok(Data { names, rows }),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const COLUMNS: [&str; 3] = ["v-sweep", "v(d)", "@n.x1.n1[ids]"];

    #[test]
    fn printed_scalar_is_one_line_of_one_number() {
        let log = "Note: a line\nm1a_id = 7.6759972e-05\nm1a_idx = 1\n";
        assert_eq!(printed(log, "m1a_id").unwrap(), Some(7.6759972e-05));
        assert_eq!(printed(log, "m1a_gm").unwrap(), None);
        for (log, says) in [
            ("m1a_id = 1.0x-03\n", "line 1: 'm1a_id = 1.0x-03' does not hold one number"),
            ("a\nm1a_id =\n", "line 2: 'm1a_id =' does not hold one number"),
            ("m1a_id = 1 2\n", "does not hold one number"),
            ("m1a_id = nan\n", "not a finite value"),
            ("m1a_id = 1\nm1a_id = 1\n", "line 2: m1a_id printed a second time (first on line 1)"),
        ] {
            let err = printed(log, "m1a_id").unwrap_err().to_string();
            assert!(err.contains(says), "'{says}' missing from '{err}'");
        }
    }

    #[test]
    fn printed_all_reads_every_line() {
        let log = "zt_kohm = 4.96\nzt_kohm_x = 1\nNote: x\nzt_kohm = 5.01\n";
        assert_eq!(printed_all(log, "zt_kohm").unwrap(), vec![4.96, 5.01]);
        assert!(printed_all(log, "bw_mhz").unwrap().is_empty());
        assert!(printed_all("zt_kohm = 4.96\nzt_kohm = nan\n", "zt_kohm").unwrap_err().to_string().contains("line 2"));
        assert!(printed_all("zt_kohm = 4x\n", "zt_kohm").unwrap_err().to_string().contains("does not hold one number"));
    }

    #[test]
    fn bench_at_puts_the_corner_after_the_title() {
        let corner = pdk::CORNERS[1];
        let text = bench_at("* ac: title\nxdut a b tia\n.end\n", Path::new("/"), &corner).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "* ac: title at ss_hot");
        assert!(text.contains(".lib cornerMOShv.lib mos_ss\n") && text.contains(".temp 85\n") && text.contains(".param vdd=3\n.include /\nxdut"), "{text}");
        assert!(bench_at("", Path::new("/"), &corner).is_err());
    }

    fn parse(text: &str, rows: usize) -> Result<Data> {
        parse_wrdata(text, &COLUMNS, Some(rows))
    }

    #[test]
    fn reads_header_and_rows() {
        let text = " v-sweep v(d) @n.x1.n1[ids]\n 0.0e+00 5.0e-02 4.3e-14 \n 2.5e-02 5.0e-02 8.4e-14 \n";
        let data = parse(text, 2).unwrap();
        assert_eq!(data.rows[1], vec![0.025, 0.05, 8.4e-14]);
        assert_eq!(data.column("v(d)"), Some(1));
    }

    #[test]
    fn faults_name_the_line() {
        let good = " v-sweep v(d) @n.x1.n1[ids]\n 0 1 2\n";
        let cases = [
            (" v-sweep v(d) @n.x1.n1[ids]\n 0 1\n", "line 2: 2 values, expected 3"),
            (" v-sweep v(d) @n.x1.n1[ids]\n 0 1 2 3\n", "line 2: 4 values, expected 3"),
            (" v-sweep v(d) @n.x1.n1[ids]\n 0 1 2\n 0 1x 2\n", "line 3: '1x' is not a number"),
            (" v-sweep v(d) @n.x1.n1[ids]\n 0 nan 2\n", "line 2: 'nan' is not a number"),
            (" v-sweep v(d)\n 0 1\n", "line 1: header is 'v-sweep v(d)'"),
            (" v-sweep v(d) @n.x1.n1[ids] v(g)\n", "line 1: header"),
            ("", "empty, no header line"),
        ];
        assert!(parse(good, 1).is_ok());
        for (text, says) in cases {
            let err = parse(text, 1).unwrap_err().to_string();
            assert!(err.contains(says), "'{says}' missing from '{err}'");
        }
    }

    #[test]
    fn row_count_is_held_both_ways() {
        let text = " v-sweep v(d) @n.x1.n1[ids]\n 0 1 2\n 0 1 2\n";
        assert!(parse(text, 2).is_ok());
        assert!(parse(text, 3).unwrap_err().to_string().contains("2 rows of data, expected 3"));
        assert!(parse(text, 1).unwrap_err().to_string().contains("2 rows of data, expected 1"));
    }

    #[test]
    fn any_row_count_needs_one_row() {
        let text = " v-sweep v(d) @n.x1.n1[ids]\n 0 1 2\n 0 1 2\n 0 1 2\n";
        assert_eq!(parse_wrdata(text, &COLUMNS, None).unwrap().rows.len(), 3);
        let header_only = parse_wrdata(" v-sweep v(d) @n.x1.n1[ids]\n", &COLUMNS, None).unwrap_err();
        assert!(header_only.to_string().contains("no rows of data"), "{header_only}");
        let garbled = parse_wrdata(" v-sweep v(d) @n.x1.n1[ids]\n 0 1 2\n 0 1\n", &COLUMNS, None).unwrap_err();
        assert!(garbled.to_string().contains("line 3: 2 values, expected 3"), "{garbled}");
        let missing = read_wrdata_any(Path::new("/nonexistent/tran_outputs"), &COLUMNS).unwrap_err();
        assert!(format!("{missing:#}").contains("/nonexistent/tran_outputs"), "{missing:#}");
    }

    #[test]
    fn missing_file_is_named() {
        let err = read_wrdata(Path::new("/nonexistent/sweep.dat"), &COLUMNS, 1).unwrap_err();
        assert!(format!("{err:#}").contains("/nonexistent/sweep.dat"), "{err:#}");
    }

    #[test]
    fn log_faults() {
        assert_eq!(fault_line("Circuit: * x\nError: no such vector g\n  in term: v(g)\n"), Some("Error: no such vector g"));
        assert_eq!(fault_line("doAnalyses: TRAN:  Timestep too small\n"), Some("doAnalyses: TRAN:  Timestep too small"));
        assert!(fault_line("run simulation(s) aborted\n").is_some());
        assert!(fault_line("Could not find include file cornerMOShv.lib\n").is_some());
        // an operating point found only by the transient fallback leaves a node undetermined
        assert!(fault_line("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n").is_some());
        assert_eq!(fault_line("Circuit: * probe\nNo. of Data Rows : 5220\nNote: Simulation executed from .control section\n"), None);
    }
}
