//! The corner crossings that CI does not run, with every binding figure of the benches. With
//! CROSSINGS_EXTRACTED naming a folder of `signoff extract signoff/tia.toml tia tia_core iref`,
//! they run on the extracted netlists instead of the schematic.

mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{anyhow, bail, Result};

use tilesizer::jobs;
use tilesizer::pdk::{self, Corner};
use tilesizer::spice::{self, Ngspice};

/// ngspice runs at once, because the machine is shared; CROSSINGS_JOBS sets another count
const JOBS: usize = 4;
const PASSIVES: [&str; 3] = ["typ", "bcs", "wcs"];

/// Each bench, the figures that it prints and how many lines of each
const BENCHES: [(&str, &[(&str, usize)]); 6] = [
    ("ac", &[("zt_kohm", 2), ("bw_mhz", 1)]),
    ("loop", &[("pm_deg", 2)]),
    ("dc", &[("idd_ma", 1)]),
    ("tran", &[("recovery_ns", 1)]),
    ("startup", &[("iref_ratio", 1)]),
    ("startup_zero", &[("iref_ratio", 1)]),
];

/// The supply ramps of the startup row, the `at` of the specification
const RAMPS: [f64; 4] = [1e-6, 1e-5, 1e-4, 1e-3];

/// The netlists that the benches include: the schematic, or the extracted tia and, for the
/// loop bench, the extracted tia_core with iref
struct Netlists {
    tia: PathBuf,
    core: PathBuf,
    extracted: bool,
}

impl Netlists {
    fn of(sized: &Path) -> Result<Netlists> {
        let Ok(folder) = std::env::var("CROSSINGS_EXTRACTED") else {
            let schematic = sized.join("tia.spice");
            return Ok(Netlists { tia: schematic.clone(), core: schematic, extracted: false });
        };
        let folder = PathBuf::from(folder).canonicalize().map_err(|e| anyhow!("CROSSINGS_EXTRACTED: {e}"))?;
        let mut parts = String::from("* the extracted tia_core and iref of the loop bench\n");
        for cell in ["tia_core", "iref"] {
            let path = folder.join(format!("{cell}.spice"));
            if !fs::read_to_string(&path).is_ok_and(|text| text.contains(&format!(".subckt {cell} "))) {
                bail!("{} holds no extracted {cell}", path.display());
            }
            parts.push_str(&format!(".include {}\n", path.display()));
        }
        let core = sized.join("loop_extracted.spice");
        fs::write(&core, parts)?;
        let tia = folder.join("tia.spice");
        if !fs::read_to_string(&tia).is_ok_and(|text| text.contains(".subckt tia ")) {
            bail!("{} holds no extracted tia", tia.display());
        }
        Ok(Netlists { tia, core, extracted: true })
    }

    fn of_bench(&self, bench: &str) -> &Path {
        if bench == "loop" {
            &self.core
        } else {
            &self.tia
        }
    }
}

/// A bench's deck for the netlists: the extraction is flat, so an inner net of the reference
/// such as xdut.xiref.rs is xdut.xiref_rs there, as signoff names it
fn deck_for(deck: &Path, netlists: &Netlists, run: &Path) -> Result<PathBuf> {
    if !netlists.extracted {
        return Ok(deck.to_path_buf());
    }
    let text = fs::read_to_string(deck)?.replace("xdut.xiref.", "xdut.xiref_");
    fs::create_dir_all(run)?;
    let path = run.join("bench.sp");
    fs::write(&path, text)?;
    Ok(path)
}

/// The runs of one bench: a name and the netlist that it includes. The startup bench runs
/// once a ramp, on a netlist that sets tramp before the design's.
fn runs(bench: &str, netlist: &std::path::Path, dir: &std::path::Path) -> Result<Vec<(String, PathBuf)>> {
    if bench != "startup" {
        return Ok(vec![(bench.to_string(), netlist.to_path_buf())]);
    }
    let mut runs = Vec::new();
    for tramp in RAMPS {
        let wrapper = dir.join(format!("tia_tramp_{tramp:e}.spice"));
        fs::write(&wrapper, format!("* the design with the supply ramp of the startup bench\n.param tramp={tramp:e}\n.include {}\n", netlist.canonicalize()?.display()))?;
        runs.push((format!("startup_tramp_{tramp:e}"), wrapper));
    }
    Ok(runs)
}

/// A binding row of the specification, by its figure such as `ac.zt_kohm`
struct Limit {
    figure: String,
    min: Option<f64>,
    max: Option<f64>,
}

impl Limit {
    /// How far inside the limit a value lies, relative to the limit, below zero when past it
    fn slack(&self, value: f64) -> f64 {
        let above = self.min.map_or(f64::INFINITY, |min| (value - min) / min.abs());
        let below = self.max.map_or(f64::INFINITY, |max| (max - value) / max.abs());
        above.min(below)
    }
}

fn limits() -> Result<Vec<Limit>> {
    let path = concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/tia.limits.toml");
    let spec: toml::Table = fs::read_to_string(path)?.parse()?;
    let rows = spec["spec"].as_array().ok_or_else(|| anyhow!("{path} lists no spec rows"))?;
    let number = |row: &toml::Value, key: &str| row.get(key).and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)));

    let mut limits = Vec::new();
    for (bench, printed) in BENCHES {
        for (name, _) in printed {
            let figure = format!("{bench}.{name}");
            let Some(row) = rows.iter().find(|row| row.get("figure").and_then(|f| f.as_str()) == Some(figure.as_str())) else {
                bail!("{path} has no row for {figure}");
            };
            limits.push(Limit { min: number(row, "min"), max: number(row, "max"), figure });
        }
    }
    Ok(limits)
}

/// Fast and hot at low supply, slow and cold at high supply, then the six CI corners, each
/// with every pair of resistor and capacitor corners
fn crossings() -> Vec<Corner> {
    let mut bases = vec![
        Corner { name: "ff_hot_3v0", process: "ff", vdd: 3.0, temp: 85.0, res: "typ", cap: "typ" },
        Corner { name: "ss_cold_3v6", process: "ss", vdd: 3.6, temp: -40.0, res: "typ", cap: "typ" },
    ];
    bases.extend(pdk::CORNERS);

    let mut crossings = Vec::new();
    for base in bases {
        for res in PASSIVES {
            for cap in PASSIVES {
                let name: &'static str = Box::leak(format!("{}_res_{res}_cap_{cap}", base.name).into_boxed_str());
                crossings.push(Corner { name, res, cap, ..base });
            }
        }
    }
    crossings
}

/// What one crossing printed, figure by figure in the order of `limits`, and the benches
/// that could not run or print
#[derive(Default)]
struct Row {
    figures: Vec<(String, Vec<f64>)>,
    faults: Vec<String>,
}

#[test]
#[ignore = "the corner crossings, run once outside CI: cargo test --release --test crossings -- --ignored"]
fn crossings_meet_every_binding_figure() {
    let start = Instant::now();
    let limits = limits().unwrap_or_else(|e| panic!("{e:#}"));
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("crossings");
    let _ = fs::remove_dir_all(&dir);
    let sized = dir.join("size");
    common::size_default(&sized).unwrap_or_else(|e| panic!("{e}"));
    let netlists = Netlists::of(&sized).unwrap_or_else(|e| panic!("{e:#}"));
    let ngspice = Ngspice::new().unwrap_or_else(|e| panic!("{e:#}"));
    let jobs = std::env::var("CROSSINGS_JOBS").map_or(JOBS, |n| n.parse().unwrap_or_else(|_| panic!("CROSSINGS_JOBS={n} is not a count")));
    println!("netlists: {} and {}", netlists.tia.display(), netlists.core.display());

    // every bench of a crossing, each in its own folder
    let crossings = crossings();
    let results = jobs::in_order(&crossings, jobs, |crossing| -> anyhow::Result<Row> {
        let mut row = Row::default();
        for (bench, printed) in BENCHES {
            let template = sized.join("tia/benches").join(format!("{bench}.sp"));
            for (name, included) in runs(bench, netlists.of_bench(bench), &sized)? {
                let run = dir.join("runs").join(crossing.name).join(&name);
                let deck = deck_for(&template, &netlists, &run.with_extension("deck"))?;
                let log = match spice::run_bench(&ngspice, &run, &deck, &included, crossing) {
                    Ok(log) => log,
                    Err(e) => {
                        row.faults.push(format!("{name} did not run: {e:#}"));
                        continue;
                    }
                };
                for (figure, lines) in printed {
                    match spice::printed_all(&log, figure) {
                        Ok(values) if values.len() == *lines => row.figures.push((format!("{bench}.{figure}"), values)),
                        Ok(values) => row.faults.push(format!("{name}.{figure} printed {} times, not {lines}, in {}", values.len(), run.join(spice::LOG).display())),
                        Err(e) => row.faults.push(format!("{name}.{figure}: {e} in {}", run.join(spice::LOG).display())),
                    }
                }
            }
        }
        Ok(row)
    });

    // one line a crossing, then the worst of each figure
    let mut failures = Vec::new();
    let mut worst: Vec<Option<(f64, f64, &str)>> = vec![None; limits.len()];
    for (crossing, result) in crossings.iter().zip(&results) {
        let row = match result {
            Ok(row) => row,
            Err(e) => {
                failures.push(format!("{}: {e:#}", crossing.name));
                continue;
            }
        };
        let mut line = format!("{:<32}", crossing.name);
        let mut misses = Vec::new();
        for (figure, values) in &row.figures {
            let (index, limit) = limits.iter().enumerate().find(|(_, limit)| &limit.figure == figure).expect("every figure has a limit");
            let name = figure.split_once('.').map_or(figure.as_str(), |(_, name)| name);
            let shown: Vec<String> = values.iter().map(|v| format!("{v:.3}")).collect();
            line.push_str(&format!("  {name} {}", shown.join(" ")));
            for &value in values {
                let slack = limit.slack(value);
                if slack < 0.0 {
                    misses.push(format!("{figure} {value:.3}"));
                }
                if worst[index].is_none_or(|(least, _, _)| slack < least) {
                    worst[index] = Some((slack, value, crossing.name));
                }
            }
        }
        if misses.is_empty() && row.faults.is_empty() {
            line.push_str("  pass");
        } else {
            line.push_str("  FAIL");
        }
        println!("{line}");
        failures.extend(misses.iter().map(|miss| format!("{}: {miss} misses its limit", crossing.name)));
        failures.extend(row.faults.iter().map(|fault| format!("{}: {fault}", crossing.name)));
    }

    for (limit, worst) in limits.iter().zip(&worst) {
        let range = match (limit.min, limit.max) {
            (Some(min), Some(max)) => format!("{min} to {max}"),
            (Some(min), None) => format!("at least {min}"),
            (None, Some(max)) => format!("at most {max}"),
            (None, None) => "no limit".to_string(),
        };
        match worst {
            Some((slack, value, name)) => println!("worst {:<16} {value:.3} at {name} ({range}, {:+.1}% inside)", limit.figure, slack * 100.0),
            None => println!("worst {:<16} never printed ({range})", limit.figure),
        }
    }
    println!("{} crossings in {:.0} s", crossings.len(), start.elapsed().as_secs_f64());

    assert!(failures.is_empty(), "{} failures:\n{}", failures.len(), failures.join("\n"));
}

// The judge of the crossings on values just inside and just past each kind of limit
#[test]
fn slack_is_negative_just_past_a_limit() {
    let both = Limit { figure: "ac.zt_kohm".into(), min: Some(4.5), max: Some(5.5) };
    let least = Limit { figure: "ac.bw_mhz".into(), min: Some(25.0), max: None };
    let most = Limit { figure: "dc.idd_ma".into(), min: None, max: Some(1.6) };
    for (limit, inside, past) in [(&both, 4.51, 4.49), (&both, 5.49, 5.51), (&least, 25.01, 24.99), (&most, 1.599, 1.601)] {
        assert!(limit.slack(inside) > 0.0, "{} {inside}", limit.figure);
        assert!(limit.slack(past) < 0.0, "{} {past}", limit.figure);
    }
    assert!(limits().unwrap().iter().all(|limit| limit.min.is_some() || limit.max.is_some()));
}
