use circuit::{Device, MosKind};
use layout::rules::*;
use layout::{Layer, Layout, Rect};

use crate::ring::{draw_ring, Ring, RingKind};
use crate::row::{draw_row, Finger, Row, RowSpec, HEAD_CONTACT};
use crate::Terminal;

pub const VIA: i64 = V1_A.value;
pub const WIRE: i64 = 300;
pub const TRACK_PITCH: i64 = 600;
/// First track centre, measured from the poly outline of the rows.
pub const TRACK_OFFSET: i64 = 450;
/// Active gap between a dummy and the row, wide enough for M1.e between their strips.
pub const DUMMY_GAP: i64 = 250;
/// Column left of the rows that carries the ties from the ring to its tracks.
pub const TIE_COLUMN: i64 = 600;

#[derive(Clone, Debug)]
pub struct RowBlock {
    pub name: String,
    pub row: RowSpec,
    pub dummies: bool,
    /// (strip, gate): a diode connection in Metal1 between neighbours
    pub straps: Vec<(usize, usize)>,
    /// all gates joined by one Metal1 bar
    pub gate_bar: bool,
    /// strip joined to the gate bar
    pub bar_strap: Option<usize>,
    pub below: Vec<String>,
    pub above: Vec<String>,
    pub ring_net: String,
    /// nets whose strips join nothing outside the row, such as the inner nodes of a series stack
    pub local: Vec<String>,
}

#[derive(Clone, Debug)]
pub struct Block {
    pub layout: Layout,
    pub devices: Vec<Device>,
    pub tracks: Vec<Terminal>,
    pub ring: Ring,
    pub thick_oxide: Rect,
}

impl Block {
    pub fn track(&self, net: &str) -> Option<&Terminal> {
        self.tracks.iter().find(|t| t.net == net)
    }

    pub fn shift(&mut self, dx: i64, dy: i64) {
        let mut moved = Layout::new(self.layout.name.clone());
        moved.place(&self.layout, dx, dy);
        self.layout = moved;
        for t in &mut self.tracks {
            t.rect = t.rect.shift(dx, dy);
        }
        self.ring.inner = self.ring.inner.shift(dx, dy);
        self.ring.outer = self.ring.outer.shift(dx, dy);
        for side in &mut self.ring.sides {
            *side = side.shift(dx, dy);
        }
        self.thick_oxide = self.thick_oxide.shift(dx, dy);
    }

    /// Mirrors the block about the x axis; the ring's bottom and top sides trade places.
    pub fn flip_y(&mut self) {
        self.layout = self.layout.mirrored_y();
        for t in &mut self.tracks {
            t.rect = t.rect.mirror_y();
        }
        let [bottom, top, left, right] = self.ring.sides;
        self.ring.sides = [
            top.mirror_y(),
            bottom.mirror_y(),
            left.mirror_y(),
            right.mirror_y(),
        ];
        self.ring.inner = self.ring.inner.mirror_y();
        self.ring.outer = self.ring.outer.mirror_y();
        self.thick_oxide = self.thick_oxide.mirror_y();
    }
}

pub fn via1(layout: &mut Layout, x: i64, y: i64) {
    layout.add(Layer::Via1, Rect::centred(x, y, VIA, VIA));
}

pub fn via2(layout: &mut Layout, x: i64, y: i64) {
    layout.add(Layer::Via2, Rect::centred(x, y, V2_A.value, V2_A.value));
}

/// A vertical Metal2 wire from a Via1 at (x, from) to a Via2 at (x, to).
pub fn drop(layout: &mut Layout, x: i64, from: i64, to: i64) {
    via1(layout, x, from);
    via2(layout, x, to);
    layout.add(
        Layer::Metal2,
        Rect::new(
            x - WIRE / 2,
            from.min(to) - WIRE / 2,
            x + WIRE / 2,
            from.max(to) + WIRE / 2,
        ),
    );
}

fn dummy_spec(spec: &RowSpec, name: &str, net: &str) -> RowSpec {
    RowSpec {
        kind: spec.kind,
        w: spec.w,
        l: spec.l,
        fingers: vec![Finger::new(name, net)],
        diffusions: vec![net.into(), net.into()],
        body: spec.body.clone(),
    }
}

/// Raises a strip to the top of the gate heads.
fn raise(layout: &mut Layout, strip: &Rect, top: i64) -> Rect {
    let raised = Rect::new(strip.x0, strip.y0, strip.x1, top);
    layout.add(Layer::Metal1, raised);
    raised
}

pub fn build(spec: &RowBlock) -> Result<Block, String> {
    let kind = spec.row.kind;
    let main = draw_row(&spec.row)?;
    let mut layout = Layout::new(spec.name.clone());
    let mut devices = vec![];
    let mut rows: Vec<(Row, i64)> = vec![];

    let mut x = 0;
    if spec.dummies {
        let left = draw_row(&dummy_spec(
            &spec.row,
            &format!("{}_dummy_left", spec.name),
            &spec.ring_net,
        ))?;
        x = left.active.x1 + DUMMY_GAP;
        rows.push((left, 0));
    }
    let main_x = x;
    x += main.active.x1 + DUMMY_GAP;
    let main_index = rows.len();
    rows.push((main, main_x));
    if spec.dummies {
        let right = draw_row(&dummy_spec(
            &spec.row,
            &format!("{}_dummy_right", spec.name),
            &spec.ring_net,
        ))?;
        rows.push((right, x));
    }
    for (row, dx) in &rows {
        layout.place(&row.layout, *dx, 0);
        devices.extend(row.devices.iter().cloned());
    }
    let interior = rows
        .iter()
        .map(|(r, dx)| r.outline.shift(*dx, 0))
        .reduce(|a, b| a.union(&b))
        .ok_or("empty block")?;
    let w = spec.row.w;
    let head_y = (
        w + HEAD_CONTACT - M1_C1.value,
        w + HEAD_CONTACT + CNT_A.value + M1_C1.value,
    );

    // oxide and implants
    let thick_oxide = interior.grow(TGO_C.value);
    layout.add(Layer::ThickGateOx, thick_oxide);
    if kind == MosKind::HvPmos {
        let active = rows
            .iter()
            .map(|(r, dx)| r.active.shift(*dx, 0))
            .reduce(|a, b| a.union(&b))
            .unwrap();
        layout.add(
            Layer::PSd,
            Rect::new(
                active.x0 - PSD_C.value,
                active.y0 - PSD_I1.value,
                active.x1 + PSD_C.value,
                interior.y1 + PSD_I1.value,
            ),
        );
    }

    // tracks and ring
    let below_y = |i: usize| interior.y0 - TRACK_OFFSET - i as i64 * TRACK_PITCH;
    let above_y = |i: usize| interior.y1 + TRACK_OFFSET + i as i64 * TRACK_PITCH;
    let lowest = below_y(spec.below.len()) + TRACK_PITCH - WIRE;
    let highest = above_y(spec.above.len()) - TRACK_PITCH + WIRE;
    let clear = thick_oxide.grow(TGO_B.value);
    let inner = Rect::new(
        clear.x0 - TIE_COLUMN,
        clear.y0.min(lowest - WIRE),
        clear.x1,
        clear.y1.max(highest + WIRE),
    );
    let ring_kind = if kind == MosKind::HvNmos {
        RingKind::PTap
    } else {
        RingKind::NTap
    };
    let ring = draw_ring(&mut layout, ring_kind, &spec.ring_net, inner);
    let mut tracks = vec![];
    for (i, net) in spec.below.iter().enumerate() {
        tracks.push(Terminal {
            net: net.clone(),
            rect: Rect::centred(0, below_y(i), 0, WIRE),
        });
    }
    for (i, net) in spec.above.iter().enumerate() {
        tracks.push(Terminal {
            net: net.clone(),
            rect: Rect::centred(0, above_y(i), 0, WIRE),
        });
    }
    for t in &mut tracks {
        t.rect = Rect::new(ring.outer.x0, t.rect.y0, ring.outer.x1, t.rect.y1);
        layout.add(Layer::Metal3, t.rect);
    }

    // dummies tied to the ring at head level
    if spec.dummies {
        for (index, (row, dx)) in rows.iter().enumerate() {
            if index == main_index {
                continue;
            }
            for strip in &row.strips {
                raise(&mut layout, &strip.rect.shift(*dx, 0), head_y.1);
            }
            let bar = Rect::new(row.active.x0 + dx, head_y.0, row.active.x1 + dx, head_y.1);
            let reach = if index < main_index {
                Rect::new(ring.inner.x0, head_y.0, bar.x1, head_y.1)
            } else {
                Rect::new(bar.x0, head_y.0, ring.inner.x1, head_y.1)
            };
            layout.add(Layer::Metal1, reach);
        }
    }

    // local Metal1 of the main row
    let main = &rows[main_index].0;
    let strips: Vec<Terminal> = main
        .strips
        .iter()
        .map(|t| Terminal {
            net: t.net.clone(),
            rect: t.rect.shift(main_x, 0),
        })
        .collect();
    let heads: Vec<Terminal> = main
        .heads
        .iter()
        .map(|t| Terminal {
            net: t.net.clone(),
            rect: t.rect.shift(main_x, 0),
        })
        .collect();
    let mut strapped_strips = vec![];
    let mut strapped_gates = vec![];
    for &(s, g) in &spec.straps {
        let (strip, head) = (
            strips.get(s).ok_or("strap to a missing strip")?,
            heads.get(g).ok_or("strap to a missing gate")?,
        );
        if !main.strappable || (s != g && s != g + 1) {
            return Err(format!(
                "{}: strip {s} cannot be strapped to gate {g}",
                spec.name
            ));
        }
        if strip.net != head.net {
            return Err(format!(
                "{}: strap joins {} to {}",
                spec.name, strip.net, head.net
            ));
        }
        raise(&mut layout, &strip.rect, head.rect.y1);
        layout.add(
            Layer::Metal1,
            strip
                .rect
                .union(&head.rect)
                .intersect_y(head.rect.y0, head.rect.y1),
        );
        strapped_strips.push(s);
        strapped_gates.push(g);
    }
    let gate_terminals = if spec.gate_bar {
        let net = &heads[0].net;
        if heads.iter().any(|h| &h.net != net) {
            return Err(format!(
                "{}: a gate bar joins gates of different nets",
                spec.name
            ));
        }
        let mut bar = heads
            .iter()
            .map(|h| h.rect)
            .reduce(|a, b| a.union(&b))
            .unwrap();
        strapped_gates.clear();
        if let Some(s) = spec.bar_strap {
            let strip = strips.get(s).ok_or("bar strap to a missing strip")?;
            if &strip.net != net || !main.strappable {
                return Err(format!(
                    "{}: the gate bar cannot be strapped to strip {s}",
                    spec.name
                ));
            }
            raise(&mut layout, &strip.rect, bar.y1);
            bar = bar.union(&strip.rect).intersect_y(bar.y0, bar.y1);
            strapped_strips.push(s);
            strapped_gates.push(0);
        }
        layout.add(Layer::Metal1, bar);
        vec![Terminal {
            net: net.clone(),
            rect: heads[heads.len() / 2].rect,
        }]
    } else {
        heads.clone()
    };

    // Metal2 down to the tracks below and up to the tracks above
    let track_y = |net: &str, list: &[String], at: &dyn Fn(usize) -> i64| {
        list.iter().position(|n| n == net).map(at)
    };
    for (i, strip) in strips.iter().enumerate() {
        match track_y(&strip.net, &spec.below, &below_y) {
            Some(y) => drop(&mut layout, strip.rect.cx(), strip.rect.y0 + WIRE / 2, y),
            None if strapped_strips.contains(&i) || spec.local.contains(&strip.net) => {}
            None => {
                return Err(format!(
                    "{}: strip {i} ({}) reaches no track",
                    spec.name, strip.net
                ))
            }
        }
    }
    for (i, head) in gate_terminals.iter().enumerate() {
        match track_y(&head.net, &spec.above, &above_y) {
            Some(y) => drop(&mut layout, head.rect.cx(), head.rect.cy(), y),
            None if strapped_gates.contains(&i) => {}
            None => {
                return Err(format!(
                    "{}: gate {i} ({}) reaches no track",
                    spec.name, head.net
                ))
            }
        }
    }

    // ties from the ring to its own tracks
    let tie_x = ring.inner.x0 + TIE_COLUMN / 2;
    for t in tracks.iter().filter(|t| t.net == spec.ring_net) {
        let side = if t.rect.cy() < interior.y0 {
            ring.bottom()
        } else {
            ring.top()
        };
        drop(&mut layout, tie_x, side.cy(), t.rect.cy());
    }

    Ok(Block {
        layout,
        devices,
        tracks,
        ring,
        thick_oxide,
    })
}
