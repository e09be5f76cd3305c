//! Rectangles, cells and ports, in integer nanometres.

use crate::tech::{Layer, GRID};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// A rectangle from two corners in any order.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// A rectangle of the given size centred on (cx, cy).
    pub fn centred(cx: i64, cy: i64, w: i64, h: i64) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// The rectangle mirrored about the x axis.
    pub fn mirrored_y(&self) -> Rect {
        Rect::new(self.x0, -self.y0, self.x1, -self.y1)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v.rem_euclid(GRID) == 0)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port: a label on a metal shape, with a pin box under it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub ports: Vec<Port>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn add_port(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.ports.push(Port {
            name: name.to_string(),
            layer,
            rect,
        });
    }

    /// Place every shape of `other` here, moved by (dx, dy).
    ///
    /// Labels stay behind: a sub-cell's port names mean nothing at this level,
    /// and two sub-cells that share a name on separate nets would join them in
    /// LVS. The parent labels its own ports, where `port` shows it the place.
    pub fn merge(&mut self, other: &Cell, dx: i64, dy: i64) {
        for s in &other.shapes {
            self.add(s.layer, s.rect.shift(dx, dy));
        }
    }

    /// The cell mirrored about the x axis, ports with it.
    pub fn mirrored_y(&self) -> Cell {
        Cell {
            name: self.name.clone(),
            shapes: self.shapes.iter().map(|s| Shape { layer: s.layer, rect: s.rect.mirrored_y() }).collect(),
            ports: self
                .ports
                .iter()
                .map(|p| Port { name: p.name.clone(), layer: p.layer, rect: p.rect.mirrored_y() })
                .collect(),
        }
    }

    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|p| p.name == name)
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes
            .iter()
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
    }

    pub fn on_layer(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes
            .iter()
            .filter(move |s| s.layer == layer)
            .map(|s| &s.rect)
    }
}

/// Round up to the manufacturing grid.
pub fn snap_up(v: i64) -> i64 {
    (v + GRID - 1).div_euclid(GRID) * GRID
}

/// Number of cuts of size `cut` at spacing `space` that fit in `span`, and the
/// offset of the first cut from the start of the span, centred and on grid.
pub fn cut_row(span: i64, cut: i64, space: i64) -> (i64, i64) {
    if span < cut {
        return (0, 0);
    }
    let n = (span + space) / (cut + space);
    let used = n * cut + (n - 1) * space;
    let offset = ((span - used) / 2).div_euclid(GRID) * GRID;
    (n, offset)
}
