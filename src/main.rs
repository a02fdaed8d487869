use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{bail, Result};
use clap::{Parser, Subcommand, ValueEnum};

use tilesizer::layout::{self, tia_input::PairSize};
use tilesizer::units::Length;
use tilesizer::{check, netlist, pdk};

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

#[derive(Subcommand)]
enum Command {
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
    /// Check the written layout: the guard ring and the common centroid
    Check {
        design: Design,
        #[arg(long, default_value = "build/gds/tia.gds")]
        gds: PathBuf,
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
        Command::Check { design: Design::Tia, gds } => {
            let report = check::run(&gds)?;
            for line in report.lines() {
                println!("{line}");
            }
            let failed = report.failures();
            if failed > 0 {
                bail!("{failed} of {} checks failed on {}", report.outcomes.len(), gds.display());
            }
            Ok(())
        }
    }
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
