use std::fmt;

/// Axis-aligned box in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Self {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Self {
        Rect::new(
            cx - width / 2,
            cy - height / 2,
            cx - width / 2 + width,
            cy - height / 2 + height,
        )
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

    pub fn cx(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }

    pub fn cy(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }

    pub fn grow(&self, by: i64) -> Self {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Self {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Self {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn mirror_y(&self) -> Self {
        Rect::new(self.x0, -self.y1, self.x1, -self.y0)
    }

    pub fn union(&self, other: &Rect) -> Self {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    /// The same box cut or stretched to the rows y0 to y1.
    pub fn intersect_y(&self, y0: i64, y1: i64) -> Self {
        Rect::new(self.x0, y0, self.x1, y1)
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// True where the two boxes overlap or share an edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    /// Euclidean gap between two boxes, zero when they touch.
    pub fn gap(&self, other: &Rect) -> f64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0) as f64;
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }

    pub fn on_grid(&self, grid: i64) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v % grid == 0)
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "({:.3}, {:.3}; {:.3}, {:.3})",
            um(self.x0),
            um(self.y0),
            um(self.x1),
            um(self.y1)
        )
    }
}

pub fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

/// Parses a length in micrometres to nanometres, refusing values off the 1 nm grid.
pub fn nm(microns: f64) -> Option<i64> {
    let value = microns * 1000.0;
    let rounded = value.round();
    ((value - rounded).abs() < 1e-6 && value.is_finite()).then_some(rounded as i64)
}

/// Rounds up to the next multiple of grid.
pub fn snap_up(value: i64, grid: i64) -> i64 {
    value.div_euclid(grid) * grid + if value.rem_euclid(grid) == 0 { 0 } else { grid }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gap_is_zero_when_touching() {
        let a = Rect::new(0, 0, 100, 100);
        assert_eq!(a.gap(&Rect::new(100, 0, 200, 100)), 0.0);
        assert_eq!(a.gap(&Rect::new(130, 0, 200, 100)), 30.0);
        assert_eq!(a.gap(&Rect::new(130, 140, 200, 200)), 50.0);
    }

    #[test]
    fn snapping() {
        assert_eq!(snap_up(101, 5), 105);
        assert_eq!(snap_up(100, 5), 100);
        assert_eq!(snap_up(-3, 5), 0);
        assert_eq!(nm(0.45), Some(450));
        assert_eq!(nm(0.4505), None);
    }
}
