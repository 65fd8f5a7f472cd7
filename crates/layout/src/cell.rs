use crate::geom::Rect;
use crate::layers::Layer;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A flat cell: boxes on drawn layers and port labels.
#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
}

impl Layout {
    pub fn new(name: impl Into<String>) -> Self {
        Layout {
            name: name.into(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    pub fn label(&mut self, layer: Layer, text: impl Into<String>, rect: &Rect) {
        self.labels.push(Label {
            layer,
            text: text.into(),
            x: rect.cx(),
            y: rect.cy(),
        });
    }

    /// Copies another layout into this one, moved by (dx, dy).
    pub fn place(&mut self, other: &Layout, dx: i64, dy: i64) {
        self.shapes.extend(
            other
                .shapes
                .iter()
                .map(|(layer, r)| (*layer, r.shift(dx, dy))),
        );
        self.labels.extend(other.labels.iter().map(|l| Label {
            x: l.x + dx,
            y: l.y + dy,
            ..l.clone()
        }));
    }

    /// The same layout mirrored about the x axis.
    pub fn mirrored_y(&self) -> Layout {
        Layout {
            name: self.name.clone(),
            shapes: self
                .shapes
                .iter()
                .map(|(layer, r)| (*layer, r.mirror_y()))
                .collect(),
            labels: self
                .labels
                .iter()
                .map(|l| Label {
                    y: -l.y,
                    ..l.clone()
                })
                .collect(),
        }
    }

    /// Copies the shapes of another layout, moved by (dx, dy), without its labels.
    pub fn place_shapes(&mut self, other: &Layout, dx: i64, dy: i64) {
        self.shapes.extend(
            other
                .shapes
                .iter()
                .map(|(layer, r)| (*layer, r.shift(dx, dy))),
        );
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes
            .iter()
            .filter(move |(l, _)| *l == layer)
            .map(|(_, r)| r)
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes
            .iter()
            .map(|(_, r)| *r)
            .reduce(|a, b| a.union(&b))
    }

    /// The same layout moved so that its box starts at the origin.
    pub fn at_origin(&self) -> Layout {
        let mut moved = Layout::new(self.name.clone());
        let (x, y) = self.bbox().map_or((0, 0), |b| (b.x0, b.y0));
        moved.place(self, -x, -y);
        moved
    }

    /// Area in nm2 that the shapes of one layer cover, each point counted once.
    pub fn area_of(&self, layer: Layer) -> i128 {
        let rects: Vec<&Rect> = self.on(layer).collect();
        let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
        xs.sort_unstable();
        xs.dedup();
        let mut area = 0;
        for strip in xs.windows(2) {
            let mut spans: Vec<(i64, i64)> = rects
                .iter()
                .filter(|r| r.x0 <= strip[0] && r.x1 >= strip[1])
                .map(|r| (r.y0, r.y1))
                .collect();
            spans.sort_unstable();
            let mut covered = 0;
            let mut reach = i64::MIN;
            for (y0, y1) in spans {
                let start = y0.max(reach);
                if y1 > start {
                    covered += (y1 - start) as i128;
                }
                reach = reach.max(y1);
            }
            area += covered * (strip[1] - strip[0]) as i128;
        }
        area
    }

    pub fn bbox_of(&self, layer: Layer) -> Option<Rect> {
        self.on(layer).copied().reduce(|a, b| a.union(&b))
    }
}
