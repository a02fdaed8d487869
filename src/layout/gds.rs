//! GDS output. A file is written under a temporary name and renamed, so a failed run
//! never leaves a partial GDS at the output path.

use std::fs;
use std::path::Path;

use anyhow::{Context, Result};
use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem};

use super::Cell;

/// Fixed dates keep two builds of the same design byte for byte equal.
fn dates() -> GdsDateTimes {
    let when = NaiveDate::from_ymd_opt(2026, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: when, accessed: when }
}

fn point(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

pub fn library(name: &str, cells: &[Cell]) -> GdsLibrary {
    let mut lib = GdsLibrary::new(name);
    lib.dates = dates();
    for cell in cells {
        let mut s = GdsStruct::new(&cell.name);
        s.dates = dates();
        for (layer, r) in &cell.shapes {
            s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: layer.number,
                datatype: layer.datatype,
                xy: vec![point(r.x0, r.y0), point(r.x1, r.y0), point(r.x1, r.y1), point(r.x0, r.y1), point(r.x0, r.y0)],
                ..Default::default()
            }));
        }
        for label in &cell.labels {
            s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: label.layer.number,
                texttype: label.layer.datatype,
                xy: point(label.x, label.y),
                ..Default::default()
            }));
        }
        for instance in &cell.instances {
            s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.clone(),
                xy: point(instance.x, instance.y),
                strans: instance.reflected.then(|| GdsStrans { reflected: true, ..Default::default() }),
                ..Default::default()
            }));
        }
        lib.structs.push(s);
    }
    lib
}

pub fn write(path: &Path, library_name: &str, cells: &[Cell]) -> Result<()> {
    if let Some(dir) = path.parent().filter(|d| !d.as_os_str().is_empty()) {
        fs::create_dir_all(dir).with_context(|| format!("cannot make {}", dir.display()))?;
    }
    let partial = path.with_extension("gds.partial");
    let written = library(library_name, cells)
        .save(&partial)
        .map_err(|e| anyhow::anyhow!("cannot write {}: {e:?}", partial.display()))
        .and_then(|_| fs::rename(&partial, path).with_context(|| format!("cannot rename to {}", path.display())));
    if written.is_err() {
        let _ = fs::remove_file(&partial);
    }
    written
}
