// ============================================================================
// geom.rs : rectangles, layers and shapes in nanometres
// ============================================================================

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Metal1Pin,
    Metal1Text,
    Via1,
    Metal2,
    Metal2Pin,
    Metal2Text,
    PSd,
    NWell,
    ThickGateOx,
    Boundary,
}

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Activ => (1, 0),
            Layer::GatPoly => (5, 0),
            Layer::Cont => (6, 0),
            Layer::Metal1 => (8, 0),
            Layer::Metal1Pin => (8, 2),
            Layer::Metal1Text => (8, 25),
            Layer::Via1 => (19, 0),
            Layer::Metal2 => (10, 0),
            Layer::Metal2Pin => (10, 2),
            Layer::Metal2Text => (10, 25),
            Layer::PSd => (14, 0),
            Layer::NWell => (31, 0),
            Layer::ThickGateOx => (44, 0),
            Layer::Boundary => (189, 4),
        }
    }

    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Metal1 | Layer::Metal1Pin => Some("Metal1"),
            Layer::Metal2 | Layer::Metal2Pin => Some("Metal2"),
            Layer::Via1 => Some("Via1"),
            _ => None,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn grow(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn intersect(&self, other: &Rect) -> Option<Rect> {
        let rect = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (rect.x0 < rect.x1 && rect.y0 < rect.y1).then_some(rect)
    }

    /// Separation along x and y, zero where the projections overlap or touch.
    pub fn separation(&self, other: &Rect) -> (i64, i64) {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        (dx, dy)
    }
}

/// Distance between two shapes from their separations. The kit's deck measures
/// spacing corner to corner, so this is the Euclidean norm.
pub fn norm(dx: i64, dy: i64) -> f64 {
    ((dx * dx + dy * dy) as f64).sqrt()
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn separation_is_zero_for_touching_rects() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(100, 50, 200, 150);
        assert_eq!(a.separation(&b), (0, 0));
        assert_eq!(b.separation(&a), (0, 0));
    }

    #[test]
    fn diagonal_separation_in_both_orders() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(130, 140, 200, 200);
        assert_eq!(a.separation(&b), (30, 40));
        assert_eq!(b.separation(&a), (30, 40));
        assert!((norm(30, 40) - 50.0).abs() < 1e-9);
    }
}
