//! The characterisation sweep: one ngspice deck a device, corner, length and V_SB, run on a
//! pool of workers, and the tables written as each one completes.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::mpsc;
use std::thread;

use anyhow::{bail, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};

use super::{microns, table, table_file, write_atomic, CornerEntry, DeviceEntry, Grid, Manifest, Table, TableEntry, MANIFEST, WIDTH};
use crate::pdk::{self, Corner, Mos};
use crate::spice::{self, Ngspice};

/// The sweep data file that each deck writes.
const DATA: &str = "sweep.dat";

/// Operating-point values read from the PSP model of each device. C_gg is the sum of
/// cgg, both overlaps and the gate-bulk overlap, and C_gd the sum of cgd and its overlap,
/// which is what an AC analysis sees at the gate.
const SAVED: [&str; 10] = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "lp_cgbov", "cgd", "vth", "vdss"];

pub struct Request {
    pub devices: Vec<(Mos, Grid)>,
    pub corners: Vec<Corner>,
    pub jobs: usize,
    pub out: PathBuf,
    pub command: String,
    pub reduced: bool,
}

/// One ngspice run
#[derive(Clone, Debug)]
pub struct Run {
    pub table: usize,
    pub device: Mos,
    pub corner: Corner,
    pub l: f64,
    pub vsb: f64,
    pub grid: Grid,
}

impl Run {
    pub fn folder_name(&self) -> String {
        format!("{}.{}.l{}u.vsb{}", self.device.name, self.corner.name, microns(self.l), self.vsb)
    }
}

fn instance(device: &Mos) -> String {
    format!("n.xm.n{}", device.name)
}

pub fn data_columns(device: &Mos) -> Vec<String> {
    let mut columns = vec!["v-sweep".to_string(), "v(d)".to_string()];
    columns.extend(SAVED.iter().map(|name| format!("@{}[{name}]", instance(device))));
    columns
}

/// The deck of one run. The sources are turned round for the PMOS, so that both devices
/// sweep positive magnitudes (V_SG, V_SD, V_BS) and the model reports them as such.
pub fn deck(run: &Run) -> String {
    let device = &run.device;
    let (gate, drain, bulk) = if device.pmos { ("0 g", "0 d", "b 0") } else { ("g 0", "d 0", "0 b") };
    let vgs = &run.grid.vgs;
    let vds = &run.grid.vds;
    let columns = data_columns(device)[1..].join(" ");
    let mut text = String::new();
    writeln!(text, "* tilesizer charac: {} at {}, L = {}u, V_SB = {} V", device.name, run.corner.name, microns(run.l), run.vsb).unwrap();
    writeln!(text, ".lib {} {}", pdk::MOS_CORNER_LIB, run.corner.mos_section()).unwrap();
    writeln!(text, ".temp {}", run.corner.temp).unwrap();
    writeln!(text, "vgs {gate} 0").unwrap();
    writeln!(text, "vds {drain} {}", vds.start).unwrap();
    writeln!(text, "vsb {bulk} {}", run.vsb).unwrap();
    writeln!(text, "xm d g 0 b {} w={}u l={}u ng=1", device.name, microns(WIDTH), microns(run.l)).unwrap();
    writeln!(text, ".control").unwrap();
    writeln!(text, "set num_threads=1").unwrap();
    writeln!(text, "set wr_singlescale").unwrap();
    writeln!(text, "set wr_vecnames").unwrap();
    writeln!(text, "option numdgt=7").unwrap();
    writeln!(text, "save {columns}").unwrap();
    writeln!(text, "dc vgs {} {} {} vds {} {} {}", vgs.start, vgs.value(vgs.count - 1), vgs.step, vds.start, vds.value(vds.count - 1), vds.step).unwrap();
    writeln!(text, "wrdata {DATA} {columns}").unwrap();
    writeln!(text, ".endc").unwrap();
    writeln!(text, ".end").unwrap();
    text
}

/// Run one deck in its folder and turn its data into table rows. The folder is removed
/// after a good run and kept after a failed one.
pub fn run_one(ngspice: &Ngspice, folder: &Path, run: &Run) -> Result<Vec<[f64; 7]>> {
    ngspice.run(folder, &deck(run))?;
    let columns = data_columns(&run.device);
    let names: Vec<&str> = columns.iter().map(String::as_str).collect();
    let path = folder.join(DATA);
    let deck_path = folder.join(spice::DECK);
    let data = spice::read_wrdata(&path, &names, run.grid.points_per_run())
        .with_context(|| format!("output of {}", deck_path.display()))?;
    let rows = to_rows(&data.rows, &run.grid).with_context(|| format!("output of {}: {}", deck_path.display(), path.display()))?;
    fs::remove_dir_all(folder).with_context(|| format!("cannot remove {}", folder.display()))?;
    Ok(rows)
}

/// Check that each row sits at its grid point and combine the capacitances.
fn to_rows(data: &[Vec<f64>], grid: &Grid) -> Result<Vec<[f64; 7]>> {
    let vgs = grid.vgs.values();
    let vds = grid.vds.values();
    let mut rows = Vec::with_capacity(data.len());
    for (index, row) in data.iter().enumerate() {
        let (g, d) = (vgs[index % vgs.len()], vds[index / vgs.len()]);
        if (row[0] - g).abs() > 1e-6 || (row[1].abs() - d).abs() > 1e-6 {
            bail!("line {}: V_GS {} and V_DS {} where {g} and {d} belong", index + 2, row[0], row[1].abs());
        }
        let [ids, gm, gds, cgg, cgsol, cgdol, cgbov, cgd, vth, vdss] = row[2..].try_into().expect("ten saved values");
        rows.push([ids, gm, gds, cgg + cgsol + cgdol + cgbov, cgd + cgdol, vth, vdss]);
    }
    Ok(rows)
}

pub fn runs(request: &Request) -> Vec<Run> {
    let mut runs = Vec::new();
    let mut table = 0;
    for (device, grid) in &request.devices {
        for corner in &request.corners {
            for &l in &grid.lengths {
                for &vsb in &grid.vsb {
                    runs.push(Run { table, device: *device, corner: *corner, l, vsb, grid: grid.clone() });
                }
            }
            table += 1;
        }
    }
    runs
}

/// Sweep every device at every corner and write the tables and the manifest.
pub fn run(request: &Request) -> Result<Manifest> {
    let ngspice = Ngspice::new()?;
    let simulator = spice::version()?;
    let out = &request.out;
    fs::create_dir_all(out).with_context(|| format!("cannot make {}", out.display()))?;
    // A manifest of an earlier sweep must not vouch for tables that this one replaces
    let manifest_path = out.join(MANIFEST);
    if manifest_path.exists() {
        fs::remove_file(&manifest_path).with_context(|| format!("cannot remove {}", manifest_path.display()))?;
    }
    let scratch = out.join("runs");

    let runs = runs(request);
    let tables: Vec<(Mos, Corner, Grid)> = request
        .devices
        .iter()
        .flat_map(|(device, grid)| request.corners.iter().map(move |corner| (*device, *corner, grid.clone())))
        .collect();
    let bar = ProgressBar::new(runs.len() as u64);
    bar.set_style(
        ProgressStyle::with_template("{prefix} [{bar:40}] {pos}/{len} runs, {elapsed}").expect("fixed template").progress_chars("=> "),
    );
    bar.set_prefix("charac");

    let next = AtomicUsize::new(0);
    let stop = AtomicBool::new(false);
    let mut failure: Option<anyhow::Error> = None;
    let mut entries = Vec::new();
    thread::scope(|scope| {
        let (sender, receiver) = mpsc::channel();
        for _ in 0..request.jobs.min(runs.len()) {
            let sender = sender.clone();
            let (runs, next, stop, ngspice, scratch) = (&runs, &next, &stop, &ngspice, &scratch);
            scope.spawn(move || loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                if stop.load(Ordering::SeqCst) || index >= runs.len() {
                    break;
                }
                let run = &runs[index];
                let result = run_one(ngspice, &scratch.join(run.folder_name()), run);
                if sender.send((index, result)).is_err() {
                    break;
                }
            });
        }
        drop(sender);

        let mut done: BTreeMap<usize, Vec<[f64; 7]>> = BTreeMap::new();
        let mut left: Vec<usize> = tables.iter().map(|(_, _, grid)| grid.runs()).collect();
        for (index, result) in receiver {
            let rows = match result {
                Ok(rows) => rows,
                Err(e) => {
                    stop.store(true, Ordering::SeqCst);
                    failure.get_or_insert(e);
                    continue;
                }
            };
            bar.inc(1);
            let table = runs[index].table;
            done.insert(index, rows);
            left[table] -= 1;
            if left[table] == 0 && failure.is_none() {
                let (device, corner, grid) = &tables[table];
                let values: Vec<[f64; 7]> =
                    runs.iter().enumerate().filter(|(_, r)| r.table == table).flat_map(|(i, _)| done.remove(&i).expect("a finished run")).collect();
                match write_table(out, device, corner, grid, values) {
                    Ok(entry) => entries.push((table, entry)),
                    Err(e) => {
                        stop.store(true, Ordering::SeqCst);
                        failure = Some(e);
                    }
                }
            }
        }
    });
    bar.finish_and_clear();
    if let Some(e) = failure {
        return Err(e);
    }
    if scratch.exists() {
        let _ = fs::remove_dir(&scratch);
    }

    entries.sort_by_key(|(table, _)| *table);
    let manifest = Manifest {
        generator: format!("tilesizer {}", env!("CARGO_PKG_VERSION")),
        command: request.command.clone(),
        kit: pdk::KIT.to_string(),
        simulator,
        reduced: request.reduced,
        width: WIDTH,
        columns: table::columns(),
        units: table::units(),
        devices: request
            .devices
            .iter()
            .map(|(device, grid)| DeviceEntry { name: device.name.to_string(), pmos: device.pmos, grid: grid.clone() })
            .collect(),
        corners: request
            .corners
            .iter()
            .map(|c| CornerEntry { name: c.name.to_string(), section: c.mos_section(), temp: c.temp })
            .collect(),
        tables: entries.into_iter().map(|(_, entry)| entry).collect(),
    };
    let mut text = serde_json::to_string_pretty(&manifest).expect("a manifest serialises");
    text.push('\n');
    write_atomic(&manifest_path, text.as_bytes())?;
    Ok(manifest)
}

fn write_table(out: &Path, device: &Mos, corner: &Corner, grid: &Grid, values: Vec<[f64; 7]>) -> Result<TableEntry> {
    let table = Table::new(device.name, corner.name, corner.temp, grid, values)?;
    let file = table_file(device.name, corner.name);
    write_atomic(&out.join(&file), table.to_csv().as_bytes())?;
    Ok(TableEntry { device: device.name.to_string(), corner: corner.name.to_string(), file, rows: grid.rows() })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::lut::Axis;

    fn small_run(pmos: bool) -> Run {
        let device = pdk::mos(if pmos { pdk::HV_PMOS } else { pdk::HV_NMOS }).unwrap();
        let grid = Grid { lengths: vec![1e-6], vsb: vec![0.3], vds: Axis::span(0.05, 0.55, 0.5).unwrap(), vgs: Axis::span(0.0, 0.2, 0.1).unwrap() };
        Run { table: 0, device, corner: pdk::corner("sf_hot").unwrap(), l: 1e-6, vsb: 0.3, grid }
    }

    #[test]
    fn deck_turns_the_sources_round_for_pmos() {
        let n = deck(&small_run(false));
        assert!(n.contains("\nvgs g 0 0\nvds d 0 0.05\nvsb 0 b 0.3\n"), "{n}");
        assert!(n.contains(".lib cornerMOShv.lib mos_sf\n.temp 85\n"), "{n}");
        assert!(n.contains("xm d g 0 b sg13_hv_nmos w=10u l=1u ng=1"), "{n}");
        assert!(n.contains("dc vgs 0 0.2 0.1 vds 0.05 0.55 0.5\n"), "{n}");
        assert!(n.contains("@n.xm.nsg13_hv_nmos[lp_cgbov]"), "{n}");
        let p = deck(&small_run(true));
        assert!(p.contains("\nvgs 0 g 0\nvds 0 d 0.05\nvsb b 0 0.3\n"), "{p}");
    }

    #[test]
    fn rows_must_sit_on_the_grid() {
        let grid = small_run(false).grid;
        let row = |g: f64, d: f64| vec![g, d, 1.0, 2.0, 3.0, 10.0, 1.0, 2.0, 0.5, 4.0, 0.6, 0.2];
        let good: Vec<Vec<f64>> = [(0.0, 0.05), (0.1, 0.05), (0.2, 0.05), (0.0, 0.55), (0.1, 0.55), (0.2, 0.55)].iter().map(|&(g, d)| row(g, d)).collect();
        let rows = to_rows(&good, &grid).unwrap();
        assert_eq!(rows[0], [1.0, 2.0, 3.0, 13.5, 6.0, 0.6, 0.2]);
        // PMOS drains sit below ground
        let pmos: Vec<Vec<f64>> = good.iter().map(|r| { let mut r = r.clone(); r[1] = -r[1]; r }).collect();
        assert!(to_rows(&pmos, &grid).is_ok());
        // V_GS and V_DS swapped in their order
        let mut swapped = good.clone();
        swapped.swap(1, 3);
        assert!(to_rows(&swapped, &grid).unwrap_err().to_string().contains("line 3: V_GS 0 and V_DS 0.55 where 0.1 and 0.05 belong"));
    }

    #[test]
    fn one_run_a_length_and_vsb_per_corner() {
        let nmos = pdk::mos(pdk::HV_NMOS).unwrap();
        let pmos = pdk::mos(pdk::HV_PMOS).unwrap();
        let request = Request {
            devices: vec![(nmos, Grid::default_for(&nmos)), (pmos, Grid::default_for(&pmos))],
            corners: pdk::CORNERS.to_vec(),
            jobs: 1,
            out: PathBuf::new(),
            command: String::new(),
            reduced: false,
        };
        let runs = runs(&request);
        assert_eq!(runs.len(), 384);
        assert_eq!(runs.iter().map(|r| r.table).max(), Some(11));
        let names: std::collections::BTreeSet<String> = runs.iter().map(Run::folder_name).collect();
        assert_eq!(names.len(), 384);
        assert_eq!(runs[33].folder_name(), "sg13_hv_nmos.ss_hot.l0.45u.vsb0.3");
    }
}
