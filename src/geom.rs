//! Integer geometry in nanometres, the database unit of every GDS we write.

use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

impl Layer {
    pub const fn new(number: i16, datatype: i16) -> Self {
        Layer { number, datatype }
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}/{}", self.number, self.datatype)
    }
}

/// An axis-parallel rectangle, lower-left corner first.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// A rectangle of the given size centred on a point.
    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Self {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grown(&self, by: i64) -> Self {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Self {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// Whether the point lies inside or on the edge, as a label on its pin shape does
    pub fn contains(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    /// Shared area, including a shared edge of zero width.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }

    pub fn mirrored_y(&self) -> Self {
        Rect::new(self.x0, -self.y1, self.x1, -self.y0)
    }

    pub fn shifted(&self, dx: i64, dy: i64) -> Self {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
}

/// Nanometres as micrometres for messages and netlists.
pub fn um(nm: i64) -> String {
    let s = format!("{:.3}", nm as f64 / 1000.0);
    let s = s.trim_end_matches('0').trim_end_matches('.');
    if s.is_empty() || s == "-" {
        "0".to_string()
    } else {
        s.to_string()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_orders_its_corners() {
        let r = Rect::new(10, 20, -5, 0);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (-5, 0, 10, 20));
        assert_eq!(r.area(), 300);
    }

    #[test]
    fn intersection_needs_area() {
        let a = Rect::new(0, 0, 10, 10);
        assert!(a.intersection(&Rect::new(10, 0, 20, 10)).is_none());
        assert!(a.touches(&Rect::new(10, 0, 20, 10)));
        assert_eq!(a.intersection(&Rect::new(5, 5, 20, 20)), Some(Rect::new(5, 5, 10, 10)));
    }

    #[test]
    fn micrometres_print_short() {
        assert_eq!(um(5000), "5");
        assert_eq!(um(500), "0.5");
        assert_eq!(um(16140), "16.14");
        assert_eq!(um(0), "0");
    }
}
