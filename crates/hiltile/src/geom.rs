//! Integer-nanometre geometry.

use std::fmt;

/// Lengths and coordinates in nanometres.
pub type Nm = i64;

/// Manufacturing grid of the kit (x.1b).
pub const GRID: Nm = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub const fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

/// Axis-aligned rectangle, always stored with x0 <= x1 and y0 <= y1.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Self {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    /// A rectangle of the given size centred on (cx, cy).
    pub fn centred(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Self {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> Nm {
        self.width() * self.height()
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Grows every side by `d` (shrinks for negative `d`).
    pub fn expand(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    /// True when the two share area, not only an edge.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn on_grid(&self, grid: Nm) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v.rem_euclid(grid) == 0)
    }

    /// The parts of `self` outside `cut`, as at most four rectangles.
    pub fn subtract(&self, cut: &Rect) -> Vec<Rect> {
        if !self.overlaps(cut) {
            return vec![*self];
        }
        let mut parts = Vec::new();
        if cut.y0 > self.y0 {
            parts.push(Rect::new(self.x0, self.y0, self.x1, cut.y0));
        }
        if cut.y1 < self.y1 {
            parts.push(Rect::new(self.x0, cut.y1, self.x1, self.y1));
        }
        let y0 = self.y0.max(cut.y0);
        let y1 = self.y1.min(cut.y1);
        if cut.x0 > self.x0 {
            parts.push(Rect::new(self.x0, y0, cut.x0, y1));
        }
        if cut.x1 < self.x1 {
            parts.push(Rect::new(cut.x1, y0, self.x1, y1));
        }
        parts
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "({}, {}) to ({}, {})",
            um(self.x0),
            um(self.y0),
            um(self.x1),
            um(self.y1)
        )
    }
}

/// A length in micrometres as the shortest exact decimal ("2", "0.46", "1.005").
pub fn um(value: Nm) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let magnitude = value.unsigned_abs();
    let whole = magnitude / 1000;
    let frac = magnitude % 1000;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{frac:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

/// Rounds up to the next multiple of `step`.
pub fn ceil_to(value: Nm, step: Nm) -> Nm {
    (value + step - 1).div_euclid(step) * step
}

/// Rounds down to a multiple of `step`.
pub fn floor_to(value: Nm, step: Nm) -> Nm {
    value.div_euclid(step) * step
}

/// Offsets of `count` cuts of size `cut` at `pitch`, centred in a span of `length`
/// that starts at `start`. Returns as many as fit with `margin` kept at both ends.
pub fn cut_row(start: Nm, length: Nm, cut: Nm, pitch: Nm, margin: Nm) -> Vec<Nm> {
    let room = length - 2 * margin;
    if room < cut {
        return Vec::new();
    }
    let count = (room - cut) / pitch + 1;
    let span = (count - 1) * pitch + cut;
    let first = floor_to(start + margin + (room - span) / 2, GRID);
    (0..count).map(|i| first + i * pitch).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn micrometre_text() {
        assert_eq!(um(2000), "2");
        assert_eq!(um(460), "0.46");
        assert_eq!(um(-1005), "-1.005");
        assert_eq!(um(0), "0");
    }

    #[test]
    fn subtract_end_piece() {
        let spine = Rect::new(0, 0, 260, 5000);
        let pin = Rect::new(0, 4000, 260, 5000);
        assert_eq!(spine.subtract(&pin), vec![Rect::new(0, 0, 260, 4000)]);
        assert_eq!(spine.subtract(&Rect::new(500, 0, 600, 10)), vec![spine]);
    }

    #[test]
    fn cuts_are_centred_and_fit() {
        let cuts = cut_row(0, 2000, 170, 340, 60);
        assert_eq!(cuts.len(), 6);
        assert!(cuts[0] >= 60);
        assert!(cuts[5] + 170 <= 1940);
        assert!(cut_row(0, 200, 170, 340, 60).is_empty());
    }
}
