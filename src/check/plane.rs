//! The layout plane cut into cells along every rectangle edge (coordinate compression).
//! Each cell lies either wholly inside or wholly outside every painted rectangle, so
//! region logic and flood fills on the cells are exact, down to a gap of one database unit.

use crate::geom::Rect;

pub struct Plane {
    pub xs: Vec<i64>,
    pub ys: Vec<i64>,
    bits: Vec<u16>,
}

impl Plane {
    /// A plane over `frame` cut at the edges of `rects`, which must lie inside it.
    pub fn new<'a>(frame: Rect, rects: impl IntoIterator<Item = &'a Rect>) -> Plane {
        let mut xs = vec![frame.x0, frame.x1];
        let mut ys = vec![frame.y0, frame.y1];
        for r in rects {
            xs.extend([r.x0, r.x1]);
            ys.extend([r.y0, r.y1]);
        }
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let cells = (xs.len() - 1) * (ys.len() - 1);
        Plane { xs, ys, bits: vec![0; cells] }
    }

    pub fn nx(&self) -> usize {
        self.xs.len() - 1
    }

    pub fn ny(&self) -> usize {
        self.ys.len() - 1
    }

    pub fn len(&self) -> usize {
        self.bits.len()
    }

    pub fn is_empty(&self) -> bool {
        self.bits.is_empty()
    }

    pub fn index(&self, i: usize, j: usize) -> usize {
        j * self.nx() + i
    }

    pub fn position(&self, cell: usize) -> (usize, usize) {
        (cell % self.nx(), cell / self.nx())
    }

    pub fn rect(&self, cell: usize) -> Rect {
        let (i, j) = self.position(cell);
        Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])
    }

    pub fn bits(&self, cell: usize) -> u16 {
        self.bits[cell]
    }

    /// Set `bit` in every cell under `rects`, each of which was given to `new`.
    pub fn paint(&mut self, bit: u16, rects: &[Rect]) {
        for r in rects {
            let i0 = self.xs.binary_search(&r.x0).expect("rectangle edge on the plane");
            let i1 = self.xs.binary_search(&r.x1).expect("rectangle edge on the plane");
            let j0 = self.ys.binary_search(&r.y0).expect("rectangle edge on the plane");
            let j1 = self.ys.binary_search(&r.y1).expect("rectangle edge on the plane");
            for j in j0..j1 {
                for i in i0..i1 {
                    let k = self.index(i, j);
                    self.bits[k] |= bit;
                }
            }
        }
    }

    /// The cells that share an edge with `cell`.
    pub fn neighbours(&self, cell: usize) -> impl Iterator<Item = usize> + '_ {
        let (i, j) = self.position(cell);
        let (nx, ny) = (self.nx(), self.ny());
        [(i > 0).then(|| cell - 1), (i + 1 < nx).then(|| cell + 1), (j > 0).then(|| cell - nx), (j + 1 < ny).then(|| cell + nx)]
            .into_iter()
            .flatten()
    }

    /// The cells that share an edge or only a corner with `cell`.
    pub fn touching(&self, cell: usize) -> impl Iterator<Item = usize> + '_ {
        let (i, j) = self.position(cell);
        let (nx, ny) = (self.nx() as i64, self.ny() as i64);
        (-1i64..=1)
            .flat_map(move |dj| (-1i64..=1).map(move |di| (i as i64 + di, j as i64 + dj)))
            .filter(move |&(x, y)| (x, y) != (i as i64, j as i64) && x >= 0 && y >= 0 && x < nx && y < ny)
            .map(move |(x, y)| self.index(x as usize, y as usize))
    }

    pub fn on_border(&self, cell: usize) -> bool {
        let (i, j) = self.position(cell);
        i == 0 || j == 0 || i + 1 == self.nx() || j + 1 == self.ny()
    }

    /// Groups of edge-connected cells for which `keep` holds.
    pub fn components(&self, keep: impl Fn(u16) -> bool) -> Vec<Vec<usize>> {
        let mut seen = vec![false; self.len()];
        let mut groups = Vec::new();
        for start in 0..self.len() {
            if seen[start] || !keep(self.bits[start]) {
                continue;
            }
            seen[start] = true;
            let mut group = vec![start];
            let mut k = 0;
            while k < group.len() {
                let cell = group[k];
                k += 1;
                for next in self.neighbours(cell) {
                    if !seen[next] && keep(self.bits[next]) {
                        seen[next] = true;
                        group.push(next);
                    }
                }
            }
            groups.push(group);
        }
        groups
    }
}

/// A gate: one connected piece of GatPoly over Activ.
#[derive(Clone, Debug)]
pub struct Gate {
    pub cells: Vec<usize>,
    pub bbox: Rect,
    pub area: i128,
    /// Sums of area times twice the centre, so they stay whole numbers
    pub moment_x: i128,
    pub moment_y: i128,
}

impl Gate {
    pub fn new(plane: &Plane, cells: Vec<usize>) -> Gate {
        let mut bbox = plane.rect(cells[0]);
        let (mut area, mut moment_x, mut moment_y) = (0i128, 0i128, 0i128);
        for &cell in &cells {
            let r = plane.rect(cell);
            bbox = bbox.union(&r);
            area += r.area();
            moment_x += r.area() * (r.x0 + r.x1) as i128;
            moment_y += r.area() * (r.y0 + r.y1) as i128;
        }
        Gate { cells, bbox, area, moment_x, moment_y }
    }

    /// Centre of area in nanometres, for messages
    pub fn centre(&self) -> (f64, f64) {
        (self.moment_x as f64 / (2.0 * self.area as f64), self.moment_y as f64 / (2.0 * self.area as f64))
    }

    /// A whole-nanometre point inside the gate
    pub fn point(&self, plane: &Plane) -> (i64, i64) {
        plane.rect(self.cells[0]).centre()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cells_follow_the_edges() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(15, 0, 20, 10);
        let mut plane = Plane::new(Rect::new(-5, -5, 25, 15), [&a, &b]);
        assert_eq!(plane.xs, vec![-5, 0, 10, 15, 20, 25]);
        plane.paint(1, &[a, b]);
        let groups = plane.components(|bits| bits & 1 != 0);
        assert_eq!(groups.len(), 2);
        let gate = Gate::new(&plane, groups[1].clone());
        assert_eq!(gate.area, 50);
        assert_eq!(gate.centre(), (17.5, 5.0));
    }
}
