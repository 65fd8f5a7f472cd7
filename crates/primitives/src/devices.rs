use circuit::MosKind;
use layout::rules::GRID;

use crate::block::{build, Block, RowBlock};
use crate::row::{orient, Finger, RowSpec};

pub fn rail_of(kind: MosKind) -> &'static str {
    match kind {
        MosKind::HvNmos => "vss",
        MosKind::HvPmos => "vdd",
    }
}

fn finger_width(w: i64, fingers: u32) -> Result<i64, String> {
    if fingers == 0 {
        return Err("a device needs at least one finger".into());
    }
    let each = w / fingers as i64;
    if each * fingers as i64 != w || each % GRID.value != 0 {
        return Err(format!(
            "W {:.3} um does not split into {fingers} fingers on the grid",
            w as f64 / 1e3
        ));
    }
    Ok(each)
}

/// One device in its guard ring, source and drain alternating from the left.
pub fn hv_device(name: &str, kind: MosKind, w: i64, l: i64, fingers: u32) -> Result<Block, String> {
    let each = finger_width(w, fingers)?;
    let rail = rail_of(kind);
    let diffusions = (0..=fingers)
        .map(|i| if i % 2 == 0 { "s" } else { "d" }.to_string())
        .collect();
    let row = RowSpec {
        kind,
        w: each,
        l,
        fingers: (0..fingers).map(|_| Finger::new("m", "g")).collect(),
        diffusions,
        body: rail.into(),
    };
    let mut block = build(&RowBlock {
        name: name.into(),
        row,
        dummies: false,
        straps: vec![],
        gate_bar: false,
        bar_strap: None,
        below: vec!["d".into(), "s".into()],
        above: vec!["g".into()],
        ring_net: rail.into(),
        local: vec![],
    })?;
    orient(&mut block.devices, "m", "d")?;
    Ok(block)
}

/// A row of one or two unit devices with gates joined, sources on the rail and a dummy at each end.
/// With a diode, the first unit's drain is joined to the gates.
pub fn mirror(
    name: &str,
    kind: MosKind,
    w: i64,
    l: i64,
    drains: &[&str],
    gate: &str,
    diode: bool,
) -> Result<Block, String> {
    let rail = rail_of(kind);
    let (diffusions, fingers): (Vec<&str>, Vec<Finger>) = match drains {
        [one] => (
            vec![one, rail],
            vec![Finger::new(&format!("{name}_{one}"), gate)],
        ),
        [first, second] => (
            vec![first, rail, second],
            vec![
                Finger::new(&format!("{name}_{first}"), gate),
                Finger::new(&format!("{name}_{second}"), gate),
            ],
        ),
        _ => {
            return Err(format!(
                "{name}: a mirror row holds one or two units, not {}",
                drains.len()
            ))
        }
    };
    if diode && drains[0] != gate {
        return Err(format!(
            "{name}: the diode unit's drain {} is not the gate {gate}",
            drains[0]
        ));
    }
    let mut below: Vec<String> = drains.iter().map(|d| d.to_string()).collect();
    below.insert(1, rail.into());
    let above = if diode {
        vec![]
    } else {
        vec![gate.to_string()]
    };
    let mut block = build(&RowBlock {
        name: name.into(),
        row: RowSpec {
            kind,
            w,
            l,
            fingers,
            diffusions: diffusions.iter().map(|d| d.to_string()).collect(),
            body: rail.into(),
        },
        dummies: true,
        straps: vec![],
        gate_bar: true,
        bar_strap: diode.then_some(0),
        below,
        above,
        ring_net: rail.into(),
        local: vec![],
    })?;
    for drain in drains {
        orient(&mut block.devices, &format!("{name}_{drain}"), drain)?;
    }
    Ok(block)
}

/// The input pair and its degeneration diodes on one active strip, ABBA about the output,
/// with `fingers` fingers of each device (an even count) and a dummy at each end.
pub fn matched_pair(name: &str, w: i64, l: i64, fingers: u32) -> Result<Block, String> {
    if fingers == 0 || !fingers.is_multiple_of(2) {
        return Err(format!(
            "{name}: the pair needs an even finger count per device, not {fingers}"
        ));
    }
    let each = finger_width(w, fingers)?;
    let unit_diffusions = ["x", "sp", "tail", "sn", "out", "sn", "tail", "sp"];
    let unit_fingers = [
        ("in_p", "inp"),
        ("deg_p", "sp"),
        ("deg_n", "sn"),
        ("in_n", "inn"),
        ("in_n", "inn"),
        ("deg_n", "sn"),
        ("deg_p", "sp"),
        ("in_p", "inp"),
    ];
    let repeats = (fingers / 2) as usize;
    let mut diffusions: Vec<String> = vec![];
    let mut row_fingers = vec![];
    let mut straps = vec![];
    for r in 0..repeats {
        let base = r * 8;
        diffusions.extend(unit_diffusions.iter().map(|d| d.to_string()));
        row_fingers.extend(
            unit_fingers
                .iter()
                .map(|(d, g)| Finger::new(&format!("{name}_{d}"), g)),
        );
        straps.extend([
            (base + 1, base + 1),
            (base + 3, base + 2),
            (base + 5, base + 5),
            (base + 7, base + 6),
        ]);
    }
    diffusions.push("x".into());
    let mut block = build(&RowBlock {
        name: name.into(),
        row: RowSpec {
            kind: MosKind::HvNmos,
            w: each,
            l,
            fingers: row_fingers,
            diffusions,
            body: "vss".into(),
        },
        dummies: true,
        straps,
        gate_bar: false,
        bar_strap: None,
        below: ["x", "sp", "tail", "sn", "out"].map(String::from).to_vec(),
        above: ["inp", "inn"].map(String::from).to_vec(),
        ring_net: "vss".into(),
        local: vec![],
    })?;
    orient(&mut block.devices, &format!("{name}_in_p"), "x")?;
    orient(&mut block.devices, &format!("{name}_in_n"), "out")?;
    Ok(block)
}
