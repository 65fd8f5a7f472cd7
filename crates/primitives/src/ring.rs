use layout::rules::*;
use layout::{Layer, Layout, Rect};

use crate::row::spread;

/// Active width of a guard ring: one contact column with room to spare.
pub const RING: i64 = 400;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// p+ ring in the substrate, on vss
    PTap,
    /// n+ ring in NWell, on vdd
    NTap,
}

#[derive(Clone, Debug)]
pub struct Ring {
    pub kind: RingKind,
    pub net: String,
    pub inner: Rect,
    pub outer: Rect,
    pub sides: [Rect; 4],
}

impl Ring {
    pub fn bottom(&self) -> Rect {
        self.sides[0]
    }
    pub fn top(&self) -> Rect {
        self.sides[1]
    }
    pub fn left(&self) -> Rect {
        self.sides[2]
    }
    pub fn right(&self) -> Rect {
        self.sides[3]
    }
}

/// The four sides of a frame of the given width around `inner`: bottom, top, left, right.
pub fn frame(inner: &Rect, width: i64) -> [Rect; 4] {
    let outer = inner.grow(width);
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

/// A closed tap ring, contacted all round, with Metal1 over its whole length.
pub fn draw_ring(layout: &mut Layout, kind: RingKind, net: &str, inner: Rect) -> Ring {
    let sides = frame(&inner, RING);
    let outer = inner.grow(RING);
    for side in &sides {
        layout.add(Layer::Activ, *side);
        layout.add(Layer::Metal1, *side);
    }
    if kind == RingKind::PTap {
        for side in frame(&inner.grow(-PSD_C1.value), RING + 2 * PSD_C1.value) {
            layout.add(Layer::PSd, side);
        }
    }
    let offset = (RING - CNT_A.value) / 2;
    let margin = CNT_C.value;
    for x in spread(
        outer.x0 + margin,
        outer.x1 - margin,
        CNT_A.value,
        CNT_B.value,
    ) {
        for y in [outer.y0 + offset, inner.y1 + offset] {
            layout.add(
                Layer::Cont,
                Rect::new(x, y, x + CNT_A.value, y + CNT_A.value),
            );
        }
    }
    // the side columns start clear of the corner contacts above and below
    let first = inner.y0 - RING + offset + CNT_A.value + CNT_B.value;
    let last = inner.y1 + RING - offset - CNT_A.value - CNT_B.value;
    for y in spread(first, last, CNT_A.value, CNT_B.value) {
        for x in [outer.x0 + offset, inner.x1 + offset] {
            layout.add(
                Layer::Cont,
                Rect::new(x, y, x + CNT_A.value, y + CNT_A.value),
            );
        }
    }
    if kind == RingKind::NTap {
        layout.add(Layer::NWell, outer.grow(NW_E.value));
    }
    Ring {
        kind,
        net: net.into(),
        inner,
        outer,
        sides,
    }
}

/// Whether the ring's active, contacts and metal close round the inner box: the generator's own model of a guard ring.
pub fn is_closed(layout: &Layout, inner: &Rect) -> Result<(), String> {
    let wanted = frame(inner, RING);
    let names = ["bottom", "top", "left", "right"];
    for (side, name) in wanted.iter().zip(names) {
        for layer in [Layer::Activ, Layer::Metal1] {
            if !layout.on(layer).any(|r| r.contains(side)) {
                return Err(format!(
                    "the ring's {name} side has no {} over its whole length",
                    layer.name()
                ));
            }
        }
        let along = |r: &Rect| {
            if side.width() > side.height() {
                (r.x0, r.x1)
            } else {
                (r.y0, r.y1)
            }
        };
        let mut contacts: Vec<(i64, i64)> = layout
            .on(Layer::Cont)
            .filter(|c| side.contains(c))
            .map(along)
            .collect();
        contacts.sort();
        let (start, end) = along(side);
        let mut reach = start;
        for (from, to) in &contacts {
            if from - reach > 2 * LU_D.value {
                break;
            }
            reach = reach.max(*to);
        }
        let first_gap = contacts.first().map_or(i64::MAX, |c| c.0 - start);
        if contacts.is_empty() || first_gap > LU_D.value || end - reach > LU_D.value {
            return Err(format!(
                "the ring's {name} side is not contacted all along ({} contacts)",
                contacts.len()
            ));
        }
    }
    Ok(())
}
