use crate::cell::Layout;
use crate::geom::Rect;

/// How a copy is turned about the sub-cell's origin before it is moved.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Turn {
    None,
    /// turned a quarter clockwise, (x, y) to (y, -x)
    Clockwise,
}

/// One copy of a sub-cell: turned, then moved by (x, y).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Placement {
    /// index into the assembly's cells
    pub cell: usize,
    pub x: i64,
    pub y: i64,
    pub turn: Turn,
}

impl Placement {
    /// A box of the sub-cell where this copy puts it.
    pub fn apply(&self, r: &Rect) -> Rect {
        match self.turn {
            Turn::None => r.shift(self.x, self.y),
            Turn::Clockwise => {
                Rect::new(self.x + r.y0, self.y - r.x1, self.x + r.y1, self.y - r.x0)
            }
        }
    }
}

/// A cell built from copies of other cells and its own shapes, written to GDS as a hierarchy. The
/// sub-cells' labels stay out of it: only the top cell's labels name nets.
#[derive(Clone, Debug, Default)]
pub struct Assembly {
    pub top: Layout,
    pub cells: Vec<Layout>,
    pub placements: Vec<Placement>,
}

impl Assembly {
    /// The box of one placed copy.
    pub fn placed_box(&self, placement: &Placement) -> Option<Rect> {
        self.cells
            .get(placement.cell)?
            .bbox()
            .map(|b| placement.apply(&b))
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.placements
            .iter()
            .filter_map(|p| self.placed_box(p))
            .chain(self.top.bbox())
            .reduce(|a, b| a.union(&b))
    }

    /// Every shape of every copy and of the top cell in one flat layout, with the top cell's labels.
    pub fn flatten(&self) -> Result<Layout, String> {
        let mut flat = Layout::new(self.top.name.clone());
        for placement in &self.placements {
            let cell = self.cells.get(placement.cell).ok_or_else(|| {
                format!(
                    "{}: a placement names cell {} of {}",
                    self.top.name,
                    placement.cell,
                    self.cells.len()
                )
            })?;
            flat.shapes.extend(
                cell.shapes
                    .iter()
                    .map(|(layer, r)| (*layer, placement.apply(r))),
            );
        }
        flat.shapes.extend(self.top.shapes.iter().cloned());
        flat.labels = self.top.labels.clone();
        Ok(flat)
    }

    /// The same assembly moved so that its box starts at the origin.
    pub fn at_origin(&self) -> Assembly {
        let (x, y) = self.bbox().map_or((0, 0), |b| (b.x0, b.y0));
        let mut top = Layout::new(self.top.name.clone());
        top.place(&self.top, -x, -y);
        Assembly {
            top,
            cells: self.cells.clone(),
            placements: self
                .placements
                .iter()
                .map(|p| Placement {
                    x: p.x - x,
                    y: p.y - y,
                    ..*p
                })
                .collect(),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layers::Layer;

    #[test]
    fn copies_are_moved_and_keep_only_top_labels() {
        let mut cell = Layout::new("unit");
        cell.add(Layer::Metal1, Rect::new(0, 0, 1000, 200));
        cell.add(Layer::Metal2, Rect::new(800, 0, 1000, 500));
        cell.label(Layer::Metal1, "inner", &Rect::new(0, 0, 1000, 200));
        let mut top = Layout::new("top");
        top.label(Layer::Metal2, "a", &Rect::new(0, 0, 10, 10));
        let assembly = Assembly {
            top,
            cells: vec![cell],
            placements: vec![
                Placement {
                    cell: 0,
                    x: 0,
                    y: 0,
                    turn: Turn::None,
                },
                Placement {
                    cell: 0,
                    x: 2000,
                    y: 100,
                    turn: Turn::None,
                },
            ],
        };
        let flat = assembly.flatten().unwrap();
        let metal2: Vec<Rect> = flat.on(Layer::Metal2).copied().collect();
        assert_eq!(
            metal2,
            vec![
                Rect::new(800, 0, 1000, 500),
                Rect::new(2800, 100, 3000, 600)
            ]
        );
        assert_eq!(assembly.bbox(), Some(Rect::new(0, 0, 3000, 600)));
        assert_eq!(flat.labels.len(), 1);
        let bad = Assembly {
            placements: vec![Placement {
                cell: 1,
                x: 0,
                y: 0,
                turn: Turn::None,
            }],
            ..assembly.clone()
        };
        assert!(bad.flatten().is_err());
    }

    #[test]
    fn a_clockwise_copy_puts_the_left_edge_on_top() {
        let mut cell = Layout::new("unit");
        cell.add(Layer::Metal1, Rect::new(0, 0, 1000, 200));
        cell.add(Layer::Metal2, Rect::new(0, 150, 100, 200));
        let assembly = Assembly {
            top: Layout::new("top"),
            cells: vec![cell],
            placements: vec![Placement {
                cell: 0,
                x: 500,
                y: 2000,
                turn: Turn::Clockwise,
            }],
        };
        let flat = assembly.flatten().unwrap();
        // 1000 by 200 becomes 200 by 1000 below (500, 2000), and the Metal2 at the left end comes out on top
        assert_eq!(assembly.bbox(), Some(Rect::new(500, 1000, 700, 2000)));
        let metal2: Vec<Rect> = flat.on(Layer::Metal2).copied().collect();
        assert_eq!(metal2, vec![Rect::new(650, 1900, 700, 2000)]);
    }
}
