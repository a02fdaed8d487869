use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{bail, Result};
use clap::{Parser, Subcommand, ValueEnum};

use tilesizer::layout::{self, tia_input::PairSize};
use tilesizer::lut::{self, sweep, Axis, Grid};
use tilesizer::units::{self, Length, Quantity};
use tilesizer::{check, netlist, pdk};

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
    /// Draw the layout and write the schematic of the same sizes
    Layout {
        design: Design,
        /// Fingers of each input device, a multiple of 4
        #[arg(long, default_value_t = 16, allow_hyphen_values = true)]
        fingers: u32,
        /// Width of one finger
        #[arg(long, default_value = "5u", allow_hyphen_values = true)]
        w: Length,
        /// Channel length
        #[arg(long, default_value = "0.5u", allow_hyphen_values = true)]
        l: Length,
        #[arg(long, default_value = "build/gds/tia.gds")]
        gds: PathBuf,
        #[arg(long, default_value = "build/netlist/tia_input.spice")]
        netlist: PathBuf,
    },
    /// Check the written layout (guard ring and common centroid), or the tables against ngspice
    Check {
        what: Checked,
        #[arg(long, default_value = "build/gds/tia.gds")]
        gds: PathBuf,
        /// Folder of the tables, for `check lut`
        #[arg(long, default_value = "build/lut")]
        dir: PathBuf,
    },
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Layout { design: Design::Tia, fingers, w, l, gds, netlist: schematic } => {
            pdk::kit_root()?;
            let size = PairSize { fingers, w: w.nm(), l: l.nm() };
            let cell = layout::tia_input::draw(&size)?;
            let bbox = cell.bbox().expect("a drawn cell has shapes");
            layout::gds::write(&gds, "tia", &[cell])?;
            netlist::write(&schematic, &netlist::tia_input(&size))?;
            println!(
                "tilesizer: wrote {} ({} um x {} um) and {}",
                gds.display(),
                tilesizer::geom::um(bbox.width()),
                tilesizer::geom::um(bbox.height()),
                schematic.display()
            );
            Ok(())
        }
        Command::Check { what, gds, dir } => {
            let (report, file) = match what {
                Checked::Tia => (check::run(&gds)?, gds),
                Checked::Lut => (lut::verify::run(&dir)?, dir),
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
