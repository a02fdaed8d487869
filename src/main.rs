use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{bail, Result};
use clap::{Parser, Subcommand, ValueEnum};

use tilesizer::layout::{self, tia_input::PairSize};
use tilesizer::lut::{self, sweep, Axis, Grid};
use tilesizer::units::{self, Capacitance, Current, Length, Quantity, Resistance};
use tilesizer::{check, lef, netlist, pdk, size, symbol};

/// The least voltage step of a reduced grid
const MIN_STEP: f64 = 0.01;

#[derive(Parser)]
#[command(name = "tilesizer", version, about = "Sizing and layout of photodiode preamplifiers on IHP SG13G2")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Clone, Copy, ValueEnum)]
enum Design {
    Tia,
}

#[derive(Clone, Copy, ValueEnum)]
enum Checked {
    Tia,
    Lut,
    Op,
    Stability,
    Supply,
    Wiring,
}

#[derive(Subcommand)]
enum Command {
    /// Sweep devices in ngspice and write their gm/ID tables
    Charac {
        #[arg(long)]
        pdk: String,
        /// Devices, separated by commas
        #[arg(long)]
        dev: String,
        /// Corners, separated by commas; all six by default
        #[arg(long)]
        corners: Option<String>,
        /// ngspice runs at once; the number of cores by default
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "build/lut")]
        out: PathBuf,
        /// Reduced grid: channel lengths, separated by commas
        #[arg(long, allow_hyphen_values = true)]
        l: Option<String>,
        /// Reduced grid: values of V_SB, separated by commas
        #[arg(long, allow_hyphen_values = true)]
        vsb: Option<String>,
        /// Reduced grid: step of V_GS
        #[arg(long, allow_hyphen_values = true)]
        vgs_step: Option<String>,
        /// Reduced grid: step of V_DS
        #[arg(long, allow_hyphen_values = true)]
        vds_step: Option<String>,
    },
    /// Size the amplifier and its reference from the tables, prove the design on the tran and
    /// ac benches of its schematic at six corners, and write the netlist, the design file and
    /// the report
    Size {
        design: Design,
        /// Transimpedance of each output that the trim aims at
        #[arg(long, default_value = "5k", allow_hyphen_values = true)]
        rf: Resistance,
        /// Photodiode capacitance, across the two inputs
        #[arg(long, default_value = "5p", allow_hyphen_values = true)]
        cpd: Capacitance,
        /// Fixed bias current of each output
        #[arg(long, default_value = "40u", allow_hyphen_values = true)]
        ib: Current,
        /// Ratio of the sensing copy M9 to M7
        #[arg(long, default_value = "0.1", allow_hyphen_values = true, value_parser = ratio)]
        x: f64,
        /// Ratio of M10 to the sensing diode M8
        #[arg(long, default_value = "7", allow_hyphen_values = true, value_parser = ratio)]
        k: f64,
        /// Folder of the tables
        #[arg(long, default_value = "build/lut")]
        lut: PathBuf,
        /// Folder that receives tia.spice, netlist/tia_fb.spice and tia/
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Search threads, and ngspice runs of the proof at once; the number of cores by default
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Draw the layout and write the schematic of the same sizes
    Layout {
        design: Design,
        /// Fingers of each input device, a multiple of 4; the default is the design's pair.
        /// A pair other than the design's is drawn alone, without tia_core.
        #[arg(long, allow_hyphen_values = true)]
        fingers: Option<u32>,
        /// Width of one finger
        #[arg(long, allow_hyphen_values = true)]
        w: Option<Length>,
        /// Channel length
        #[arg(long, allow_hyphen_values = true)]
        l: Option<Length>,
        #[arg(long, default_value = "build/gds/tia.gds")]
        gds: PathBuf,
        #[arg(long, default_value = "build/netlist/tia_input.spice")]
        netlist: PathBuf,
        /// Design file whose feedback network is drawn as tia_fb
        #[arg(long = "design", default_value = "build/tia/design.json")]
        design_file: PathBuf,
    },
    /// Write the LEF abstract of the drawn top cell, with a pin for each port of the port table
    Lef {
        design: Design,
        #[arg(long, default_value = "build/gds/tia.gds")]
        gds: PathBuf,
        #[arg(long, default_value = "build/lef/tia.lef")]
        out: PathBuf,
    },
    /// Check the written layout (guard ring, common centroid of both pairs, and the pieces of
    /// the feedback network and of R_s against the design), the tables against ngspice, or
    /// the sized netlist's operating points, phase margin or supply current against the design
    Check {
        what: Checked,
        #[arg(long, default_value = "build/gds/tia.gds")]
        gds: PathBuf,
        /// Folder of the tables, for `check lut`
        #[arg(long, default_value = "build/lut")]
        dir: PathBuf,
        /// Netlist, for `check op`, `check stability` and `check supply`
        #[arg(long, default_value = "build/tia.spice")]
        netlist: PathBuf,
        /// Design file, for `check tia` and the netlist checks
        #[arg(long, default_value = "build/tia/design.json")]
        design: PathBuf,
        /// Extracted netlist, for `check wiring`
        #[arg(long, default_value = "build/extracted/tia_core.spice")]
        extraction: PathBuf,
        /// Nets for `check wiring`, separated by commas; all eight by default
        #[arg(long)]
        nets: Option<String>,
        /// For `check stability`: the netlist holds the extracted tia_core and iref, so the
        /// bench is held to the margin with the sizing's wiring allowances
        #[arg(long)]
        extracted: bool,
    },
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Check { what, extracted: true, .. } if !matches!(what, Checked::Stability) => bail!("--extracted applies to check stability alone"),
        Command::Layout { design: Design::Tia, fingers, w, l, gds, netlist: schematic, design_file } => {
            pdk::kit_root()?;
            let circuit = size::circuit::Circuit::read(&design_file)?;
            let design_pair = PairSize::of(&circuit.input);
            let size = PairSize { fingers: fingers.unwrap_or(design_pair.fingers), w: w.map_or(design_pair.w, |w| w.nm()), l: l.map_or(design_pair.l, |l| l.nm()) };
            let input = layout::tia_input::draw(&size)?;
            let feedback = layout::tia_fb::draw(&circuit).map_err(|e| anyhow::anyhow!("{}: {e}", layout::tia_fb::CELL))?;
            let core = if size == design_pair {
                Some(layout::tia_core::draw(&circuit, &input, &feedback).map_err(|e| anyhow::anyhow!("{}: {e}", layout::tia_core::CELL))?)
            } else {
                println!("tilesizer: the pair differs from the design's M1a and M1b ({} fingers of {} um by {} um), so tia_core and tia are not drawn", design_pair.fingers, tilesizer::geom::um(design_pair.w), tilesizer::geom::um(design_pair.l));
                None
            };
            let reference = layout::iref::draw(&circuit).map_err(|e| anyhow::anyhow!("{}: {e}", layout::iref::CELL))?;
            let top = match &core {
                Some(core) => Some(layout::tia::draw(core, &reference, &[&input, &feedback]).map_err(|e| anyhow::anyhow!("{}: {e}", layout::tia::CELL))?),
                None => None,
            };
            let mut cells = vec![input, feedback, reference];
            cells.extend(core);
            cells.extend(top);
            layout::gds::write(&gds, "tia", &cells)?;
            netlist::write(&schematic, &netlist::tia_input(&size))?;
            let extents: Vec<String> = cells
                .iter()
                .map(|cell| {
                    let bbox = cell.bbox().expect("a drawn cell has shapes");
                    format!("{} {} um x {} um", cell.name, tilesizer::geom::um(bbox.width()), tilesizer::geom::um(bbox.height()))
                })
                .collect();
            println!("tilesizer: wrote {} ({}) and {}", gds.display(), extents.join(", "), schematic.display());
            Ok(())
        }
        Command::Lef { design: Design::Tia, gds, out } => {
            let view = lef::read(&gds, layout::tia::CELL, &netlist::TIA_PORT_TABLE)?;
            lef::write(&out, &view)?;
            println!("tilesizer: wrote {} ({})", out.display(), lef::summary(&view));
            Ok(())
        }
        Command::Check { what: Checked::Op, netlist, design, .. } => {
            // the deck and log go beside the design file
            let folder = design.parent().unwrap_or(std::path::Path::new(".")).join("op");
            let verdict = check::op::run(&netlist, &design, &folder)?;
            for line in verdict.lines() {
                println!("{line}");
            }
            if !verdict.passed() {
                bail!("{} devices off by more than {:.0}% and {} conducting that should be off, in {}", verdict.deviations.len(), check::op::TOLERANCE * 100.0, verdict.conducting.len(), netlist.display());
            }
            Ok(())
        }
        Command::Check { what: Checked::Stability, netlist, design, extracted, .. } => {
            let view = if extracted { check::bench::View::Extracted } else { check::bench::View::Schematic };
            let folder = design.parent().unwrap_or(std::path::Path::new(".")).join(if extracted { "checks/stability_extracted" } else { "checks/stability" });
            let verdict = check::bench::stability(&netlist, view, &design, &folder)?;
            for line in verdict.lines() {
                println!("{line}");
            }
            if !verdict.passed() {
                bail!(
                    "phase margin at tt {:.1} deg on the loop bench, against {:.1} deg expected and {:.1} deg conservative for the {} netlist, in {}",
                    verdict.measured,
                    verdict.predicted,
                    verdict.conservative,
                    view.name(),
                    netlist.display()
                );
            }
            Ok(())
        }
        Command::Check { what: Checked::Supply, netlist, design, .. } => {
            let folder = design.parent().unwrap_or(std::path::Path::new(".")).join("checks/supply");
            let verdict = check::bench::supply(&netlist, &design, &folder)?;
            for line in verdict.lines() {
                println!("{line}");
            }
            if !verdict.passed() {
                let worst = verdict.worst();
                bail!("supply current more than {:.0}% from the prediction at {} corners, worst {} at {:+.1}%, in {}", check::bench::SUPPLY_TOLERANCE * 100.0, verdict.failures(), worst.corner, worst.error() * 100.0, netlist.display());
            }
            Ok(())
        }
        Command::Check { what: Checked::Wiring, extraction, nets, .. } => {
            let nets = match &nets {
                Some(text) => check::wiring::select(&list(text, "--nets")?)?,
                None => check::wiring::NETS.to_vec(),
            };
            let verdict = check::wiring::run(&extraction, &nets)?;
            for line in verdict.lines() {
                println!("{line}");
            }
            let over = verdict.over();
            if !over.is_empty() {
                let named: Vec<String> = over.iter().map(|f| format!("{} {:.1} fF of {:.1} fF", f.net.name, f.total() * 1e15, f.net.allowance * 1e15)).collect();
                bail!("{} of {} nets over their wiring allowances in {}: {}", over.len(), verdict.figures.len(), extraction.display(), named.join(", "));
            }
            Ok(())
        }
        Command::Size { design: Design::Tia, rf, cpd, ib, x, k, lut: dir, out, jobs } => {
            let started = std::time::Instant::now();
            let request = size::Request { rf, cpd, ib, x, k };
            request.check()?;
            let jobs = match jobs {
                Some(0) => bail!("--jobs must be 1 or more"),
                Some(n) => n,
                None => std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
            };
            let tables = size::Tables::load(&dir)?;
            let targets = size::evaluate::Targets::default();
            let (ranked, searched) = size::candidates(&request, &tables, &targets, jobs)?;
            let source = format!("Rf {rf}, C_PD {cpd}, I_B {ib}, X {x}, K {k}");
            let values = netlist::bench_values(cpd.0, targets.load, rf.0);
            // the proof runs outside the output folder, so that a refused request writes
            // nothing there; its folder stays only when a run fails, for its log
            let scratch = std::env::temp_dir().join(format!("tilesizer-proof-{}", std::process::id()));
            let mut run_failed = false;
            let proved = size::prove(&request, &targets, ranked, searched, |candidate, index| {
                let proof = size::proof::run(&candidate.circuit, &values, &source, &scratch.join(format!("try{}", index + 1)), jobs);
                run_failed |= proof.is_err();
                if let Ok(proof) = &proof {
                    for line in size::report::proof_lines(candidate, index, proof) {
                        println!("{line}");
                    }
                }
                proof
            });
            if !run_failed {
                let _ = std::fs::remove_dir_all(&scratch);
            }
            let design = proved?;
            let netlist_path = out.join("tia.spice");
            let fb_path = out.join("netlist").join("tia_fb.spice");
            let folder = out.join("tia");
            let design_path = folder.join("design.json");
            let report_path = folder.join("report.md");
            let tables_text = dir.display().to_string();
            netlist::write(&netlist_path, &netlist::tia(&design.circuit, &source))?;
            netlist::write(&fb_path, &netlist::tia_fb(&design.circuit, &source))?;
            netlist::write(&design_path, &size::report::design_json(&design, &source, &tables_text))?;
            netlist::write(&report_path, &size::report::report_md(&design, &source, &tables_text))?;
            let symbol_path = out.join("xschem").join("tia.sym");
            netlist::write(&symbol_path, &symbol::tia(&source))?;
            netlist::write_benches(&folder.join("benches"), &values, &source)?;
            println!("{}", size::report::network_line(&design.circuit));
            println!("{}", size::report::clamp_line(&design.circuit));
            println!("corner    supply   at 3σ    X'K'   at 3σ  trim  switches  Z_T      phase    bandwidth  M8/M10 pole  bench BW   recovery est  bench  off at 36 ns");
            for (f, bench) in design.corners.iter().zip(&design.proof.corners) {
                println!(
                    "{:<8} {:>6.3} mA {:>5.3} mA {:>6.3} {:>6.3} {:>4}  {:>5.0} fF  {:>5.0} ohm {:>5.1} deg {:>5.1} MHz {:>7.1} MHz {:>5.1} MHz {:>8.1} ns {:>5.1} ns {:>5.1}%",
                    f.corner,
                    f.solution.supply * 1e3,
                    f.supply_guard * 1e3,
                    f.solution.xk(),
                    f.xk_guard,
                    f.trim_code,
                    f.c_switches * 1e15,
                    f.transimpedance,
                    f.phase_margin,
                    f.bandwidth / 1e6,
                    f.gate_pole / 1e6,
                    bench.bandwidth,
                    f.recovery.total / 1e-9,
                    bench.recovery,
                    bench.deviation * 100.0
                );
            }
            println!(
                "tilesizer: wrote {}, {}, {}, {}, {} and the benches in {} ({} candidates at 6 corners, {} proved on the benches, {:.2} s)",
                netlist_path.display(),
                fb_path.display(),
                design_path.display(),
                report_path.display(),
                symbol_path.display(),
                folder.join("benches").display(),
                design.candidates,
                design.refused.len() + 1,
                started.elapsed().as_secs_f64()
            );
            Ok(())
        }
        Command::Check { what, gds, dir, design, .. } => {
            let (report, file) = match what {
                Checked::Tia => (check::run(&gds, &design)?, gds),
                Checked::Lut => (lut::verify::run(&dir)?, dir),
                Checked::Op | Checked::Stability | Checked::Supply | Checked::Wiring => unreachable!("matched above"),
            };
            for line in report.lines() {
                println!("{line}");
            }
            let failed = report.failures();
            if failed > 0 {
                bail!("{failed} of {} checks failed on {}", report.outcomes.len(), file.display());
            }
            Ok(())
        }
        Command::Charac { pdk: kit, dev, corners, jobs, out, l, vsb, vgs_step, vds_step } => {
            let started = std::time::Instant::now();
            pdk::require_kit(&kit)?;
            let devices = list(&dev, "--dev")?.into_iter().map(pdk::mos).collect::<Result<Vec<_>>>()?;
            let corners = match corners {
                Some(text) => list(&text, "--corners")?.into_iter().map(pdk::corner).collect::<Result<Vec<_>>>()?,
                None => pdk::CORNERS.to_vec(),
            };
            let jobs = match jobs {
                Some(0) => bail!("--jobs must be 1 or more"),
                Some(n) => n,
                None => std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
            };
            let reduced = l.is_some() || vsb.is_some() || vgs_step.is_some() || vds_step.is_some();
            let lengths = l.map(|text| values(&text, "--l", Quantity::Length)).transpose()?;
            let vsb = vsb.map(|text| values(&text, "--vsb", Quantity::Voltage)).transpose()?;
            let vgs_step = vgs_step.map(|text| step(&text, "--vgs-step")).transpose()?;
            let vds_step = vds_step.map(|text| step(&text, "--vds-step")).transpose()?;
            let mut grids = Vec::new();
            for device in &devices {
                let mut grid = Grid::default_for(device);
                if let Some(lengths) = &lengths {
                    for &length in lengths {
                        let nm = (length * 1e9).round() as i64;
                        if !(device.l_min..=pdk::MOS_L_MAX).contains(&nm) {
                            bail!("--l {}u lies outside {} to {}u, the range of {}", lut::microns(length), lut::microns(device.l_min as f64 / 1e9), lut::microns(pdk::MOS_L_MAX as f64 / 1e9), device.name);
                        }
                    }
                    grid.lengths = lengths.clone();
                }
                if let Some(vsb) = &vsb {
                    if let Some(bad) = vsb.iter().find(|v| !(0.0..=3.6).contains(*v)) {
                        bail!("--vsb {bad} lies outside 0 to 3.6 V");
                    }
                    grid.vsb = vsb.clone();
                }
                if let Some(step) = vgs_step {
                    grid.vgs = Axis::span(grid.vgs.start, grid.vgs.value(grid.vgs.count - 1), step).map_err(|e| anyhow::anyhow!("--vgs-step: {e}"))?;
                }
                if let Some(step) = vds_step {
                    grid.vds = Axis::span(grid.vds.start, 3.6, step).map_err(|e| anyhow::anyhow!("--vds-step: {e}"))?;
                }
                grids.push((*device, grid));
            }
            let command = std::env::args().skip(1).fold("tilesizer".to_string(), |text, arg| text + " " + &arg);
            let request = sweep::Request { devices: grids, corners, jobs, out, command, reduced };
            let manifest = sweep::run(&request)?;
            let runs: usize = request.devices.iter().map(|(_, grid)| grid.runs()).sum::<usize>() * request.corners.len();
            println!(
                "tilesizer: wrote {} tables ({} ngspice runs on {} jobs, {:.1} s) and {} to {}",
                manifest.tables.len(),
                runs,
                jobs,
                started.elapsed().as_secs_f64(),
                lut::MANIFEST,
                request.out.display()
            );
            Ok(())
        }
    }
}

/// A current ratio, a plain number
fn ratio(text: &str) -> Result<f64, String> {
    text.trim().parse::<f64>().map_err(|_| format!("'{text}' is not a ratio; write a plain number such as 0.1"))
}

/// A list separated by commas, which must name at least one item and no empty one.
fn list<'a>(text: &'a str, flag: &str) -> Result<Vec<&'a str>> {
    let items: Vec<&str> = text.split(',').map(str::trim).collect();
    if items.iter().all(|item| item.is_empty()) {
        bail!("{flag} names nothing");
    }
    if items.iter().any(|item| item.is_empty()) {
        bail!("{flag} '{text}' holds an empty item");
    }
    let mut seen = std::collections::BTreeSet::new();
    if let Some(twice) = items.iter().find(|item| !seen.insert(**item)) {
        bail!("{flag} names {twice} twice");
    }
    Ok(items)
}

/// A voltage step of a reduced grid. Below 10 mV a table would not fit in memory.
fn step(text: &str, flag: &str) -> Result<f64> {
    let step = units::parse(text, Quantity::Voltage)?;
    if !(step >= MIN_STEP) {
        bail!("{flag} {text} is below the least step of {} mV", MIN_STEP * 1e3);
    }
    Ok(step)
}

/// Rising values of one quantity, separated by commas
fn values(text: &str, flag: &str, quantity: Quantity) -> Result<Vec<f64>> {
    let values = list(text, flag)?.into_iter().map(|item| units::parse(item, quantity)).collect::<Result<Vec<f64>>>()?;
    if values.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("{flag} '{text}' must rise from left to right");
    }
    Ok(values)
}

fn main() -> ExitCode {
    let cli = match Cli::try_parse() {
        Ok(cli) => cli,
        Err(e) if !e.use_stderr() => e.exit(),
        // One line, as for every other error
        Err(e) => {
            let text = e.to_string();
            let first = text.lines().next().unwrap_or("bad arguments").trim_start_matches("error: ");
            eprintln!("tilesizer: {first}");
            return ExitCode::from(2);
        }
    };
    match run(cli) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("tilesizer: {e:#}");
            ExitCode::FAILURE
        }
    }
}
