//! A GDS file read back and flattened into rectangles and labels. References are
//! resolved down to the leaf cells, polygons and Manhattan paths become rectangles, and
//! anything the checks cannot represent exactly (a non-Manhattan shape, a scaled or
//! skewed reference, a broken file) is an error rather than a shape that goes missing.

use std::collections::{BTreeMap, HashMap};
use std::fs;
use std::panic::{self, AssertUnwindSafe};
use std::path::Path;

use anyhow::{anyhow, bail, Result};
use gds21::{GdsElement, GdsError, GdsLibrary, GdsPath, GdsPoint, GdsStrans, GdsStruct};

use crate::geom::{um, Layer, Rect};

#[derive(Clone, Debug, PartialEq)]
pub struct Text {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// One cell with every reference resolved.
#[derive(Clone, Debug, Default)]
pub struct FlatCell {
    pub name: String,
    pub shapes: BTreeMap<Layer, Vec<Rect>>,
    pub texts: Vec<Text>,
}

impl FlatCell {
    pub fn on(&self, layer: Layer) -> &[Rect] {
        self.shapes.get(&layer).map(|v| v.as_slice()).unwrap_or(&[])
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.entry(layer).or_default().push(rect);
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.values().flatten().copied().reduce(|a, b| a.union(&b))
    }

    pub fn rectangles(&self) -> usize {
        self.shapes.values().map(Vec::len).sum()
    }
}

/// Read `path` and flatten `cell`, keeping shapes and texts on `layers` only.
pub fn load(path: &Path, cell: &str, layers: &[Layer]) -> Result<FlatCell> {
    let library = read_library(path)?;
    flatten(&library, cell, layers).map_err(|e| anyhow!("{}: {e}", path.display()))
}

/// Read and parse the GDS file at `path`, with the path in every error
pub fn read_library(path: &Path) -> Result<GdsLibrary> {
    let bytes = fs::read(path).map_err(|e| anyhow!("{}: cannot read the file ({e})", path.display()))?;
    parse(bytes).map_err(|e| anyhow!("{}: {e}", path.display()))
}

/// Parse the bytes of a GDS file. The record stream is walked first, so that a truncated
/// or garbled file is reported by its byte position instead of reaching gds21.
pub fn parse(mut bytes: Vec<u8>) -> Result<GdsLibrary> {
    frame(&mut bytes)?;
    // The record walk above removes the inputs known to make gds21 panic. Any other
    // panic is still caught here, so a bad file is an error and never a crash.
    match panic::catch_unwind(AssertUnwindSafe(|| GdsLibrary::from_bytes(bytes))) {
        Ok(Ok(library)) => Ok(library),
        Ok(Err(e)) => Err(anyhow!("not a readable GDS file ({})", describe(&e))),
        Err(_) => Err(anyhow!("not a readable GDS file (the GDS reader gave up on it)")),
    }
}

// Record types and data types the walk looks at
const HEADER: u8 = 0x00;
const BGNLIB: u8 = 0x01;
const ENDLIB: u8 = 0x04;
const BGNSTR: u8 = 0x05;
const ASCII: u8 = 0x06;

/// Walk the records of a GDS stream and make sure that they frame exactly up to ENDLIB.
fn frame(bytes: &mut [u8]) -> Result<()> {
    if bytes.is_empty() {
        bail!("the file is empty");
    }
    let mut pos = 0usize;
    while pos < bytes.len() {
        if pos + 4 > bytes.len() {
            bail!("the file ends inside a record header at byte {pos} (truncated)");
        }
        let len = u16::from_be_bytes([bytes[pos], bytes[pos + 1]]) as usize;
        let record = bytes[pos + 2];
        let data = bytes[pos + 3];
        if pos == 0 && record != HEADER {
            bail!("not a GDS file (it does not start with a HEADER record)");
        }
        if len < 4 || !len.is_multiple_of(2) {
            bail!("the record at byte {pos} has the invalid length {len} (corrupted)");
        }
        if pos + len > bytes.len() {
            bail!("the file ends inside a record at byte {pos} (truncated)");
        }
        if data == ASCII && len == 4 {
            bail!("the string record at byte {pos} is empty (corrupted)");
        }
        // gds21 panics on a date that is no calendar day, such as the zeros that some
        // writers put there. The checks never read the dates, so they are reset to 1970-01-01.
        if (record == BGNLIB || record == BGNSTR) && len == 28 {
            for (k, stamp) in bytes[pos + 4..pos + 28].chunks_mut(2).enumerate() {
                let value: i16 = match k % 6 {
                    0 => 1970,
                    1 | 2 => 1,
                    _ => 0,
                };
                stamp.copy_from_slice(&value.to_be_bytes());
            }
        }
        if record == ENDLIB {
            return Ok(());
        }
        pos += len;
    }
    bail!("the file ends before its ENDLIB record (truncated)")
}

/// A one-line description of a gds21 error, without its record dumps.
fn describe(e: &GdsError) -> String {
    match e {
        GdsError::RecordDecode(record, data, len) => format!("a {record:?} record of type {data:?} and {len} bytes cannot be decoded"),
        GdsError::RecordLen(len) => format!("a record has the invalid length {len}"),
        GdsError::InvalidDataType(t) => format!("invalid data type {t}"),
        GdsError::InvalidRecordType(t) => format!("invalid record type {t}"),
        GdsError::Unsupported(record, _) => match record {
            Some(r) => format!("unsupported record {}", short_record(r)),
            None => "unsupported record".to_string(),
        },
        GdsError::Parse { msg, record, bytepos, .. } => format!("{msg}: {} before byte {bytepos}", short_record(record)),
        GdsError::Boxed(inner) => inner.to_string(),
        GdsError::Str(s) => s.clone(),
    }
}

fn short_record(record: &gds21::GdsRecord) -> String {
    let text = format!("{record:?}");
    match text.find(['(', '{']) {
        Some(cut) => text[..cut].trim().to_string(),
        None => text,
    }
}

/// Flatten one cell of a parsed library.
pub fn flatten(library: &GdsLibrary, cell: &str, layers: &[Layer]) -> Result<FlatCell> {
    let metres = library.units.db_unit();
    if ((metres - 1e-9) / 1e-9).abs() > 1e-6 {
        bail!("its database unit is {metres:e} m, and the checks expect 1 nm");
    }
    if library.structs.is_empty() {
        bail!("the library '{}' holds no cell", library.name);
    }
    let mut cells = HashMap::new();
    for s in &library.structs {
        if cells.insert(s.name.as_str(), s).is_some() {
            bail!("the library defines cell {} twice", s.name);
        }
    }
    let Some(top) = cells.get(cell) else {
        let mut names: Vec<&str> = cells.keys().copied().collect();
        names.sort();
        bail!("no cell {cell} (the file holds {})", names.join(", "));
    };
    let mut walk = Walk { cells: &cells, layers, flat: FlatCell { name: cell.to_string(), ..Default::default() }, elements: 0, stack: Vec::new() };
    walk.visit(top, &Placement::IDENTITY)?;
    if walk.elements == 0 {
        bail!("cell {cell} holds no shapes");
    }
    Ok(walk.flat)
}

/// Reflection about x, then a rotation by a multiple of 90 degrees, then a shift.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Placement {
    m: [[i64; 2]; 2],
    dx: i64,
    dy: i64,
}

impl Placement {
    pub const IDENTITY: Placement = Placement { m: [[1, 0], [0, 1]], dx: 0, dy: 0 };

    pub fn new(reflected: bool, quarter_turns: u32, dx: i64, dy: i64) -> Self {
        let f = if reflected { -1 } else { 1 };
        let m = match quarter_turns % 4 {
            0 => [[1, 0], [0, f]],
            1 => [[0, -f], [1, 0]],
            2 => [[-1, 0], [0, -f]],
            _ => [[0, f], [-1, 0]],
        };
        Placement { m, dx, dy }
    }

    pub fn apply(&self, x: i64, y: i64) -> (i64, i64) {
        (self.m[0][0] * x + self.m[0][1] * y + self.dx, self.m[1][0] * x + self.m[1][1] * y + self.dy)
    }

    pub fn rect(&self, r: &Rect) -> Rect {
        let (xa, ya) = self.apply(r.x0, r.y0);
        let (xb, yb) = self.apply(r.x1, r.y1);
        Rect::new(xa, ya, xb, yb)
    }

    /// This placement applied after `inner`.
    pub fn after(&self, inner: &Placement) -> Placement {
        let a = &self.m;
        let b = &inner.m;
        let m = [
            [a[0][0] * b[0][0] + a[0][1] * b[1][0], a[0][0] * b[0][1] + a[0][1] * b[1][1]],
            [a[1][0] * b[0][0] + a[1][1] * b[1][0], a[1][0] * b[0][1] + a[1][1] * b[1][1]],
        ];
        let (dx, dy) = self.apply(inner.dx, inner.dy);
        Placement { m, dx, dy }
    }
}

fn strans_placement(strans: Option<&GdsStrans>, dx: i64, dy: i64, what: &str) -> Result<Placement> {
    let Some(s) = strans else {
        return Ok(Placement::new(false, 0, dx, dy));
    };
    if s.abs_mag || s.abs_angle {
        bail!("{what} uses an absolute magnification or angle, which the checks do not support");
    }
    if let Some(mag) = s.mag {
        if (mag - 1.0).abs() > 1e-9 {
            bail!("{what} is magnified by {mag}, and the checks support only 1");
        }
    }
    let angle = s.angle.unwrap_or(0.0);
    let quarters = angle / 90.0;
    if (quarters - quarters.round()).abs() > 1e-9 {
        bail!("{what} is rotated by {angle} degrees, and the checks support only multiples of 90");
    }
    let turns = (quarters.round() as i64).rem_euclid(4) as u32;
    Ok(Placement::new(s.reflected, turns, dx, dy))
}

struct Walk<'a> {
    cells: &'a HashMap<&'a str, &'a GdsStruct>,
    layers: &'a [Layer],
    flat: FlatCell,
    elements: usize,
    stack: Vec<String>,
}

impl<'a> Walk<'a> {
    fn visit(&mut self, cell: &GdsStruct, placement: &Placement) -> Result<()> {
        if self.stack.contains(&cell.name) {
            bail!("cell {} is placed inside itself ({} > {})", cell.name, self.stack.join(" > "), cell.name);
        }
        self.stack.push(cell.name.clone());
        for element in &cell.elems {
            self.element(cell, element, placement)?;
        }
        self.stack.pop();
        Ok(())
    }

    fn child(&self, name: &str, parent: &str) -> Result<&'a GdsStruct> {
        self.cells.get(name).copied().ok_or_else(|| anyhow!("cell {parent} places the missing cell {name}"))
    }

    fn wanted(&self, layer: Layer) -> bool {
        self.layers.contains(&layer)
    }

    fn element(&mut self, cell: &GdsStruct, element: &GdsElement, placement: &Placement) -> Result<()> {
        match element {
            GdsElement::GdsBoundary(b) => {
                self.elements += 1;
                let layer = Layer::new(b.layer, b.datatype);
                if self.wanted(layer) {
                    self.polygon(layer, &b.xy, placement)?;
                }
            }
            GdsElement::GdsBox(b) => {
                self.elements += 1;
                let layer = Layer::new(b.layer, b.boxtype);
                if self.wanted(layer) {
                    self.polygon(layer, &b.xy, placement)?;
                }
            }
            GdsElement::GdsPath(p) => {
                self.elements += 1;
                let layer = Layer::new(p.layer, p.datatype);
                if self.wanted(layer) {
                    let at = p.xy.first().map(|q| placement.apply(q.x as i64, q.y as i64)).unwrap_or((0, 0));
                    let rects = path_rects(p).map_err(|e| anyhow!("path on {layer} at {}: {e}", point_um(at)))?;
                    for r in rects {
                        self.flat.add(layer, placement.rect(&r));
                    }
                }
            }
            GdsElement::GdsTextElem(t) => {
                let layer = Layer::new(t.layer, t.texttype);
                if self.wanted(layer) {
                    let (x, y) = placement.apply(t.xy.x as i64, t.xy.y as i64);
                    self.flat.texts.push(Text { layer, text: t.string.clone(), x, y });
                }
            }
            GdsElement::GdsStructRef(r) => {
                let what = format!("the placement of {} in {}", r.name, cell.name);
                let local = strans_placement(r.strans.as_ref(), r.xy.x as i64, r.xy.y as i64, &what)?;
                let child = self.child(&r.name, &cell.name)?;
                self.visit(child, &placement.after(&local))?;
            }
            GdsElement::GdsArrayRef(a) => {
                let what = format!("the array of {} in {}", a.name, cell.name);
                if a.cols <= 0 || a.rows <= 0 {
                    bail!("{what} has {} columns and {} rows", a.cols, a.rows);
                }
                let origin = (a.xy[0].x as i64, a.xy[0].y as i64);
                let step = |corner: &GdsPoint, count: i16| -> Result<(i64, i64)> {
                    let (sx, sy) = (corner.x as i64 - origin.0, corner.y as i64 - origin.1);
                    let n = count as i64;
                    if sx % n != 0 || sy % n != 0 {
                        bail!("{what} has a pitch that is not a whole number of database units");
                    }
                    Ok((sx / n, sy / n))
                };
                let column = step(&a.xy[1], a.cols)?;
                let row = step(&a.xy[2], a.rows)?;
                let child = self.child(&a.name, &cell.name)?;
                for c in 0..a.cols as i64 {
                    for r in 0..a.rows as i64 {
                        let dx = origin.0 + c * column.0 + r * row.0;
                        let dy = origin.1 + c * column.1 + r * row.1;
                        let local = strans_placement(a.strans.as_ref(), dx, dy, &what)?;
                        self.visit(child, &placement.after(&local))?;
                    }
                }
            }
            // A node marks an electrical net for other tools and holds no geometry
            GdsElement::GdsNode(_) => {}
        }
        Ok(())
    }

    fn polygon(&mut self, layer: Layer, xy: &[GdsPoint], placement: &Placement) -> Result<()> {
        let points: Vec<(i64, i64)> = xy.iter().map(|p| placement.apply(p.x as i64, p.y as i64)).collect();
        let rects = decompose(&points).map_err(|e| anyhow!("polygon on {layer} at {}: {e}", point_um(points.first().copied().unwrap_or((0, 0)))))?;
        for r in rects {
            self.flat.add(layer, r);
        }
        Ok(())
    }
}

pub fn point_um((x, y): (i64, i64)) -> String {
    format!("({}, {}) um", um(x), um(y))
}

/// Split a rectilinear polygon into rectangles, with the non-zero winding rule so that
/// keyhole polygons (a hole cut in through a double edge) come out right. The rectangles
/// are horizontal slabs, merged where one continues the slab below.
pub fn decompose(points: &[(i64, i64)]) -> Result<Vec<Rect>, String> {
    let mut ring: Vec<(i64, i64)> = Vec::with_capacity(points.len());
    for &p in points {
        if ring.last() != Some(&p) {
            ring.push(p);
        }
    }
    while ring.len() > 1 && ring.first() == ring.last() {
        ring.pop();
    }
    if ring.len() < 4 {
        return Err(format!("{} distinct corners are no area", ring.len()));
    }

    // Vertical edges as (x, y low, y high, winding)
    let mut edges = Vec::new();
    for (k, &(xa, ya)) in ring.iter().enumerate() {
        let (xb, yb) = ring[(k + 1) % ring.len()];
        if xa != xb && ya != yb {
            return Err(format!("the edge from {} to {} is not Manhattan", point_um((xa, ya)), point_um((xb, yb))));
        }
        if xa == xb && ya != yb {
            edges.push((xa, ya.min(yb), ya.max(yb), if yb > ya { 1 } else { -1 }));
        }
    }
    let mut ys: Vec<i64> = ring.iter().map(|p| p.1).collect();
    ys.sort_unstable();
    ys.dedup();

    let mut done = Vec::new();
    let mut open: Vec<Rect> = Vec::new();
    for slab in ys.windows(2) {
        let (y0, y1) = (slab[0], slab[1]);
        let mut crossings: Vec<(i64, i32)> = edges.iter().filter(|e| e.1 <= y0 && e.2 >= y1).map(|e| (e.0, e.3)).collect();
        crossings.sort_unstable();
        let mut spans = Vec::new();
        let mut winding = 0;
        let mut start = 0;
        for (x, w) in crossings {
            let before = winding;
            winding += w;
            if before == 0 && winding != 0 {
                start = x;
            } else if before != 0 && winding == 0 && x > start {
                spans.push((start, x));
            }
        }
        // Merge spans that touch, then continue the rectangles of the slab below
        let mut merged: Vec<(i64, i64)> = Vec::new();
        for (a, b) in spans {
            match merged.last_mut() {
                Some(last) if last.1 >= a => last.1 = last.1.max(b),
                _ => merged.push((a, b)),
            }
        }
        let mut next = Vec::new();
        for (a, b) in merged {
            match open.iter().position(|r| r.x0 == a && r.x1 == b && r.y1 == y0) {
                Some(k) => {
                    let mut r = open.swap_remove(k);
                    r.y1 = y1;
                    next.push(r);
                }
                None => next.push(Rect::new(a, y0, b, y1)),
            }
        }
        done.append(&mut open);
        open = next;
    }
    done.append(&mut open);
    if done.is_empty() {
        return Err("the polygon encloses no area".to_string());
    }
    Ok(done)
}

/// The rectangles of a Manhattan path. Inner corners are filled by running each segment
/// half the width past the joint, as a mitred right angle would.
fn path_rects(path: &GdsPath) -> Result<Vec<Rect>, String> {
    let width = path.width.unwrap_or(0).unsigned_abs() as i64;
    if width == 0 {
        return Err("the path has no width".to_string());
    }
    if width % 2 != 0 {
        return Err(format!("the path width of {width} nm is odd, so its edges fall off the database grid"));
    }
    let half = width / 2;
    let (begin, end) = match path.path_type.unwrap_or(0) {
        0 => (0, 0),
        2 => (half, half),
        4 => (path.begin_extn.unwrap_or(0) as i64, path.end_extn.unwrap_or(0) as i64),
        1 => return Err("round path ends cannot be represented as rectangles".to_string()),
        other => return Err(format!("unknown path type {other}")),
    };
    let mut points: Vec<(i64, i64)> = Vec::new();
    for p in &path.xy {
        let q = (p.x as i64, p.y as i64);
        if points.last() != Some(&q) {
            points.push(q);
        }
    }
    if points.len() < 2 {
        return Err("the path has fewer than two distinct points".to_string());
    }
    let last = points.len() - 2;
    let mut rects = Vec::new();
    for (k, pair) in points.windows(2).enumerate() {
        let ((xa, ya), (xb, yb)) = (pair[0], pair[1]);
        if xa != xb && ya != yb {
            return Err(format!("the segment from {} to {} is not Manhattan", point_um((xa, ya)), point_um((xb, yb))));
        }
        let ext_a = if k == 0 { begin } else { half };
        let ext_b = if k == last { end } else { half };
        let r = if ya == yb {
            let (lo, hi, ext_lo, ext_hi) = if xa < xb { (xa, xb, ext_a, ext_b) } else { (xb, xa, ext_b, ext_a) };
            Rect::new(lo - ext_lo, ya - half, hi + ext_hi, ya + half)
        } else {
            let (lo, hi, ext_lo, ext_hi) = if ya < yb { (ya, yb, ext_a, ext_b) } else { (yb, ya, ext_b, ext_a) };
            Rect::new(xa - half, lo - ext_lo, xa + half, hi + ext_hi)
        };
        if r.width() > 0 && r.height() > 0 {
            rects.push(r);
        }
    }
    Ok(rects)
}

#[cfg(test)]
mod tests {
    use super::*;
    use gds21::{GdsArrayRef, GdsBoundary, GdsStructRef, GdsTextElem};

    fn area(rects: &[Rect]) -> i128 {
        rects.iter().map(Rect::area).sum()
    }

    fn covered(rects: &[Rect], x: i64, y: i64) -> bool {
        rects.iter().any(|r| r.x0 < x && x < r.x1 && r.y0 < y && y < r.y1)
    }

    #[test]
    fn l_shape_splits_into_two_rectangles() {
        let l = [(0, 0), (30, 0), (30, 10), (10, 10), (10, 40), (0, 40), (0, 0)];
        let rects = decompose(&l).unwrap();
        assert_eq!(rects.len(), 2, "{rects:?}");
        assert_eq!(area(&rects), 30 * 10 + 10 * 30);
        assert!(covered(&rects, 5, 35) && covered(&rects, 25, 5) && !covered(&rects, 25, 35));
    }

    #[test]
    fn both_windings_give_the_same_rectangles() {
        let ccw = [(0, 0), (20, 0), (20, 20), (0, 20)];
        let cw: Vec<_> = ccw.iter().rev().copied().collect();
        assert_eq!(decompose(&ccw).unwrap(), vec![Rect::new(0, 0, 20, 20)]);
        assert_eq!(decompose(&cw).unwrap(), vec![Rect::new(0, 0, 20, 20)]);
    }

    #[test]
    fn keyhole_keeps_its_hole() {
        // A 100 x 100 square with a 20 x 20 hole reached by a cut along x = 40
        let keyhole = [(0, 0), (40, 0), (40, 40), (40, 60), (60, 60), (60, 40), (40, 40), (40, 0), (100, 0), (100, 100), (0, 100)];
        let rects = decompose(&keyhole).unwrap();
        assert_eq!(area(&rects), 100 * 100 - 20 * 20);
        assert!(!covered(&rects, 50, 50));
        assert!(covered(&rects, 40 - 1, 20) && covered(&rects, 40 + 1, 20));
    }

    #[test]
    fn slanted_edge_is_refused() {
        let err = decompose(&[(0, 0), (10, 0), (15, 10), (0, 10)]).unwrap_err();
        assert!(err.contains("not Manhattan"), "{err}");
    }

    #[test]
    fn placements_compose() {
        let r90 = Placement::new(false, 1, 0, 0);
        assert_eq!(r90.apply(10, 0), (0, 10));
        let mirror = Placement::new(true, 0, 0, 0);
        assert_eq!(mirror.apply(3, 4), (3, -4));
        // Reflection is applied before the rotation
        assert_eq!(Placement::new(true, 1, 0, 0).apply(3, 4), (4, 3));
        let shift = Placement::new(false, 0, 100, 0);
        assert_eq!(shift.after(&r90).apply(10, 0), (100, 10));
        assert_eq!(r90.after(&shift).apply(10, 0), (0, 110));
    }

    fn square(layer: i16, x0: i32, y0: i32, size: i32) -> GdsElement {
        GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype: 0,
            xy: GdsPoint::vec(&[(x0, y0), (x0 + size, y0), (x0 + size, y0 + size), (x0, y0 + size), (x0, y0)]),
            ..Default::default()
        })
    }

    fn library(top_elems: Vec<GdsElement>) -> GdsLibrary {
        let mut lib = GdsLibrary::new("test");
        let mut leaf = GdsStruct::new("leaf");
        leaf.elems.push(square(1, 0, 0, 10));
        leaf.elems.push(GdsElement::GdsTextElem(GdsTextElem { string: "a".into(), layer: 8, texttype: 25, xy: GdsPoint::new(5, 5), ..Default::default() }));
        let mut top = GdsStruct::new("top");
        top.elems = top_elems;
        lib.structs.push(leaf);
        lib.structs.push(top);
        lib
    }

    const LAYERS: [Layer; 2] = [Layer::new(1, 0), Layer::new(8, 25)];

    #[test]
    fn references_are_placed_rotated_and_arrayed() {
        let rotated = GdsElement::GdsStructRef(GdsStructRef {
            name: "leaf".into(),
            xy: GdsPoint::new(100, 0),
            strans: Some(GdsStrans { angle: Some(90.0), ..Default::default() }),
            ..Default::default()
        });
        let array = GdsElement::GdsArrayRef(GdsArrayRef {
            name: "leaf".into(),
            xy: [GdsPoint::new(0, 200), GdsPoint::new(60, 200), GdsPoint::new(0, 240)],
            cols: 3,
            rows: 2,
            strans: Some(GdsStrans { reflected: true, ..Default::default() }),
            ..Default::default()
        });
        let flat = flatten(&library(vec![rotated, array]), "top", &LAYERS).unwrap();
        let rects = flat.on(Layer::new(1, 0));
        assert_eq!(rects.len(), 7);
        assert!(rects.contains(&Rect::new(90, 0, 100, 10)));
        assert!(rects.contains(&Rect::new(40, 210, 50, 220)));
        assert!(rects.contains(&Rect::new(0, 190, 10, 200)));
        assert!(flat.texts.iter().any(|t| (t.x, t.y) == (95, 5)));
        assert!(flat.texts.iter().any(|t| (t.x, t.y) == (45, 215)));
    }

    #[test]
    fn magnified_or_skewed_references_are_refused() {
        for strans in [GdsStrans { mag: Some(2.0), ..Default::default() }, GdsStrans { angle: Some(45.0), ..Default::default() }] {
            let r = GdsElement::GdsStructRef(GdsStructRef { name: "leaf".into(), xy: GdsPoint::new(0, 0), strans: Some(strans), ..Default::default() });
            let err = flatten(&library(vec![r]), "top", &LAYERS).unwrap_err().to_string();
            assert!(err.contains("leaf in top"), "{err}");
        }
    }

    #[test]
    fn missing_cell_names_those_present() {
        let err = flatten(&library(vec![square(1, 0, 0, 5)]), "tia_input", &LAYERS).unwrap_err().to_string();
        assert!(err.contains("no cell tia_input") && err.contains("leaf, top"), "{err}");
    }

    #[test]
    fn paths_become_rectangles() {
        let path = GdsPath {
            layer: 1,
            datatype: 0,
            width: Some(10),
            path_type: Some(2),
            xy: GdsPoint::vec(&[(0, 0), (100, 0), (100, 50)]),
            ..Default::default()
        };
        let rects = path_rects(&path).unwrap();
        assert!(rects.contains(&Rect::new(-5, -5, 105, 5)));
        assert!(rects.contains(&Rect::new(95, -5, 105, 55)));
        let round = GdsPath { path_type: Some(1), ..path.clone() };
        assert!(path_rects(&round).is_err());
        let slanted = GdsPath { xy: GdsPoint::vec(&[(0, 0), (10, 10)]), ..path };
        assert!(path_rects(&slanted).unwrap_err().contains("not Manhattan"));
    }

    #[test]
    fn truncated_and_empty_streams_are_refused() {
        let mut bytes = Vec::new();
        library(vec![square(1, 0, 0, 5)]).write(&mut bytes).unwrap();
        assert!(parse(bytes.clone()).is_ok());
        let cut = bytes[..bytes.len() / 2].to_vec();
        let err = parse(cut).unwrap_err().to_string();
        assert!(err.contains("truncated"), "{err}");
        assert!(parse(Vec::new()).unwrap_err().to_string().contains("empty"));
        assert!(parse(b"not a layout at all".to_vec()).is_err());
        // A HEADER that claims to hold a real number frames fine but cannot be decoded
        let mut wrong_type = bytes.clone();
        wrong_type[3] = 0x05;
        let err = parse(wrong_type).unwrap_err().to_string();
        assert!(err.contains("cannot be decoded"), "{err}");
    }

    #[test]
    fn zero_dates_are_read() {
        let mut bytes = Vec::new();
        library(vec![square(1, 0, 0, 5)]).write(&mut bytes).unwrap();
        // BGNLIB follows the six bytes of HEADER
        assert_eq!(bytes[8], BGNLIB);
        bytes[10..34].fill(0);
        assert!(parse(bytes).is_ok());
    }
}
