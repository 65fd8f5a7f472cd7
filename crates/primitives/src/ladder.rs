use circuit::{Circuit, Resistor};
use layout::rules::*;
use layout::{snap_up, Layer, Layout, Rect};

use crate::ring::{draw_ring, RingKind};
use crate::row::{spread, M1_ENCLOSURE};
use crate::Cell;

/// Smallest side of the Metal1 and Metal2 pads over each head, so that both keep M1.d and M2.d.
pub const PAD: i64 = 400;

/// Sheet resistance of rppd at res_typ, in ohm per square.
pub const SHEET_TYPICAL: f64 = 260.0;
/// Resistance of each head times the body width (rzspec), in ohm um.
pub const HEAD_OHM_UM: f64 = 35.0;
/// Widening of the body in the model, in um. The kit's subcircuit adds 0.006 um (weff) and its r3_cmc card
/// adds xw = 0.006 um on top, so both are counted.
pub const WIDTH_OFFSET_UM: f64 = 0.012;

/// Resistance of one rppd of body w by l nm, in ohm: the body's squares at the given sheet resistance and two heads.
pub fn resistance(w: i64, l: i64, sheet: f64) -> f64 {
    let (w, l) = (w as f64 / 1e3, l as f64 / 1e3);
    sheet * l / (w + WIDTH_OFFSET_UM) + 2.0 * HEAD_OHM_UM / w
}

/// Body length in nm, on the grid, of an rppd of width w nm whose resistance at the given sheet is ohms.
pub fn length_for(w: i64, ohms: f64, sheet: f64) -> Result<i64, String> {
    let w_um = w as f64 / 1e3;
    let squares = (ohms - 2.0 * HEAD_OHM_UM / w_um) / sheet;
    let grid = GRID.value;
    let l = (squares * (w_um + WIDTH_OFFSET_UM) * 1e3 / grid as f64).round() as i64 * grid;
    if !(squares.is_finite() && l > 0) {
        return Err(format!(
            "rppd: {ohms:.1} ohm is no body of width {w_um:.3} um, the heads alone are more"
        ));
    }
    Ok(l)
}

/// Refuses a body that the kit does not allow, before anything is drawn.
pub fn check_body(w: i64, l: i64) -> Result<(), String> {
    let grid = GRID.value;
    if w % grid != 0 || l % grid != 0 {
        return Err(format!(
            "rppd: w {w} nm and l {l} nm must lie on the {grid} nm grid"
        ));
    }
    if w < RPPD_A.value {
        return Err(format!(
            "rppd: w {:.3} um is below {} ({:.2} um)",
            w as f64 / 1e3,
            RPPD_A.name,
            RPPD_A.value as f64 / 1e3
        ));
    }
    if l < RPPD_E.value {
        return Err(format!(
            "rppd: l {:.3} um is below {} ({:.2} um)",
            l as f64 / 1e3,
            RPPD_E.name,
            RPPD_E.value as f64 / 1e3
        ));
    }
    Ok(())
}

/// The metal over one head: contacts across the poly and a Metal1 pad, and where the head is a terminal a
/// Metal2 pad joined by Via1 above it.
fn head(layout: &mut Layout, column: i64, y: i64, w: i64, terminal: bool) -> Rect {
    let rows = spread(
        y + CNT_D.value,
        y + w - CNT_D.value,
        CNT_A.value,
        CNT_B.value,
    );
    for y in &rows {
        layout.add(
            Layer::Cont,
            Rect::new(column, *y, column + CNT_A.value, y + CNT_A.value),
        );
    }
    let mut pad = Rect::new(
        column - M1_ENCLOSURE,
        rows[0] - M1_ENCLOSURE,
        column + CNT_A.value + M1_ENCLOSURE,
        rows[rows.len() - 1] + CNT_A.value + M1_ENCLOSURE,
    );
    let grow = |size: i64| snap_up((PAD - size).max(0), 2 * GRID.value) / 2;
    pad = pad.grow_xy(grow(pad.width()), grow(pad.height()));
    layout.add(Layer::Metal1, pad);
    if !terminal {
        return pad;
    }
    layout.add(Layer::Metal2, pad);

    let via_x = column + (CNT_A.value - V1_A.value) / 2;
    for y in spread(
        pad.y0 + V1_C1.value,
        pad.y1 - V1_C1.value,
        V1_A.value,
        V1_B.value,
    ) {
        layout.add(
            Layer::Via1,
            Rect::new(via_x, y, via_x + V1_A.value, y + V1_A.value),
        );
    }
    pad
}

/// One rppd body of width w and length l, in nm, with contact heads and its ends on Metal2.
pub fn ladder_segment(name: &str, w: i64, l: i64) -> Result<Cell, String> {
    folded_segment(name, w, l, 1)
}

/// Space between the polys of neighbouring bodies of a folded segment.
pub const FOLD_GAP: i64 = 1_000;

/// An odd count of rppd bodies of width w and length l in series, stacked from the top down in one ring and
/// joined on Metal1 at alternate ends, so that a lies at the left of the top body and b at the right of the
/// bottom one. Only a and b carry Metal2, so a tap may run over the inner joins on Metal2.
pub fn folded_segment(name: &str, w: i64, l: i64, bodies: usize) -> Result<Cell, String> {
    check_body(w, l).map_err(|e| format!("{name}: {e}"))?;
    if bodies.is_multiple_of(2) {
        return Err(format!(
            "{name}: {bodies} bodies would put a and b at the same end; the count must be odd"
        ));
    }
    let mut layout = Layout::new(name);
    let reach = RPPD_C.value + CNT_A.value + CNT_D.value;
    let pitch = w + FOLD_GAP;
    let mut inner: Option<Rect> = None;
    let mut ends = vec![];
    for k in 0..bodies {
        let y = -(k as i64) * pitch;

        // body along x, salicide blocked over exactly its length
        let poly = Rect::new(-reach, y, l + reach, y + w);
        let body = Rect::new(0, y, l, y + w);
        let block = Rect::new(0, y - SAL_C.value, l, y + w + SAL_C.value);
        let implant = poly.grow(RPPD_B.value.max(RPPD_D.value));
        layout.add(Layer::GatPoly, poly);
        layout.add(Layer::PolyRes, body);
        layout.add(Layer::SalBlock, block);
        layout.add(Layer::PSd, implant);
        layout.add(Layer::ExtBlock, implant);

        // heads, their contacts at exactly Rppd.c from the block
        let left = head(&mut layout, -RPPD_C.value - CNT_A.value, y, w, k == 0);
        let right = head(&mut layout, l + RPPD_C.value, y, w, k + 1 == bodies);
        ends.push((left, right));

        // the ring's own pSD keeps EXTB.c from the resistor
        let around = implant
            .grow(EXTB_C.value + PSD_C1.value)
            .union(&block.grow(SAL_D.value))
            .union(&left.grow(M1_B.value))
            .union(&right.grow(M1_B.value));
        inner = Some(inner.map_or(around, |r| r.union(&around)));
    }

    // each body on to the next, at the right below an even body and at the left below an odd one
    for k in 0..bodies - 1 {
        let (upper, lower) = match k % 2 {
            0 => (ends[k].1, ends[k + 1].1),
            _ => (ends[k].0, ends[k + 1].0),
        };
        layout.add(Layer::Metal1, upper.union(&lower));
    }

    let inner = inner.ok_or(format!("{name}: no body"))?;
    let ring = draw_ring(&mut layout, RingKind::PTap, "vss", inner);
    let (a, b) = (ends[0].0, ends[bodies - 1].1);
    layout.label(Layer::Metal2, "a", &a);
    layout.label(Layer::Metal2, "b", &b);
    layout.label(Layer::Metal1, "vss", &ring.left());

    let mut circuit = Circuit::new(name, &["a", "b", "vss"]);
    let node = |k: usize| match k {
        0 => "a".to_string(),
        k if k == bodies => "b".to_string(),
        k => format!("fold{k}"),
    };
    for k in 0..bodies {
        circuit.resistors.push(Resistor {
            name: if bodies == 1 {
                "r".into()
            } else {
                format!("r{k}")
            },
            a: node(k),
            b: node(k + 1),
            body: "vss".into(),
            w,
            l,
        });
    }
    circuit.validate()?;
    Ok(Cell {
        layout: layout.at_origin(),
        circuit,
    })
}
