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

/// The metal over one head: contacts across the poly, Metal1 and Metal2 pads joined by Via1 above them.
fn head(layout: &mut Layout, column: i64, w: i64) -> Rect {
    let rows = spread(CNT_D.value, w - CNT_D.value, CNT_A.value, CNT_B.value);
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
    check_body(w, l).map_err(|e| format!("{name}: {e}"))?;
    let mut layout = Layout::new(name);

    // body along x, salicide blocked over exactly its length
    let reach = RPPD_C.value + CNT_A.value + CNT_D.value;
    let poly = Rect::new(-reach, 0, l + reach, w);
    let body = Rect::new(0, 0, l, w);
    let block = Rect::new(0, -SAL_C.value, l, w + SAL_C.value);
    let implant = poly.grow(RPPD_B.value.max(RPPD_D.value));
    layout.add(Layer::GatPoly, poly);
    layout.add(Layer::PolyRes, body);
    layout.add(Layer::SalBlock, block);
    layout.add(Layer::PSd, implant);
    layout.add(Layer::ExtBlock, implant);

    // heads, their contacts at exactly Rppd.c from the block
    let left = head(&mut layout, -RPPD_C.value - CNT_A.value, w);
    let right = head(&mut layout, l + RPPD_C.value, w);

    // the ring's own pSD keeps EXTB.c from the resistor
    let inner = implant
        .grow(EXTB_C.value + PSD_C1.value)
        .union(&block.grow(SAL_D.value))
        .union(&left.grow(M1_B.value))
        .union(&right.grow(M1_B.value));
    let ring = draw_ring(&mut layout, RingKind::PTap, "vss", inner);

    layout.label(Layer::Metal2, "a", &left);
    layout.label(Layer::Metal2, "b", &right);
    layout.label(Layer::Metal1, "vss", &ring.left());

    let mut circuit = Circuit::new(name, &["a", "b", "vss"]);
    circuit.resistors.push(Resistor {
        name: "r".into(),
        a: "a".into(),
        b: "b".into(),
        body: "vss".into(),
        w,
        l,
    });
    circuit.validate()?;
    Ok(Cell {
        layout: layout.at_origin(),
        circuit,
    })
}
