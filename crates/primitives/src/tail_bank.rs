use std::ops::Range;

use circuit::{Circuit, Device, MosKind};
use layout::rules::*;
use layout::{Layer, Layout, Rect};

use crate::block::{drop, via2, DUMMY_GAP, TRACK_OFFSET, TRACK_PITCH, WIRE};
use crate::ring::{draw_ring, RingKind, RING};
use crate::row::{check_size, draw_row, Finger, RowSpec, HEAD_TOP, SD_END, SD_INNER};
use crate::{Cell, Terminal};

/// One slot of the tail bank: a unit on a tail node, or a dummy.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Unit(&'static str),
    Dummy,
}

/// Tail nets of gm1 to gm4 in the bank.
pub const TAILS: [&str; 4] = ["t1", "t2", "t3", "t4"];

/// The groups whose units must share one centroid.
pub const MATCHED: [&str; 2] = ["t2", "t3"];

const PORTS: [&str; 6] = ["t1", "t2", "t3", "t4", "vf", "vss"];

/// Active gap under the vf wire, so that it keeps M2.b to the strips' wires on both sides.
const VF_GAP: i64 = WIRE + 2 * M2_B.value;

/// Joiners run this far inside the ring, M2.b clear of the ring's own vss ties.
const JOINER: i64 = WIRE + M2_B.value - RING / 2;

/// Two rows of units on vf. The t2 and t3 units form cross-coupled quads (t2 t3 over t3 t2), so both groups
/// share one centroid; t1 and t4 take the slots beside them, and dummies close each row and fill the lower one.
pub fn plan(quads: usize, first: usize, last: usize) -> [Vec<Slot>; 2] {
    use Slot::*;
    let mut upper = vec![Dummy];
    let mut lower = vec![Dummy];
    upper.extend((0..first).map(|_| Unit("t1")));
    lower.extend((0..first).map(|_| Dummy));
    for _ in 0..quads {
        upper.extend([Unit("t2"), Unit("t3")]);
        lower.extend([Unit("t3"), Unit("t2")]);
    }
    upper.extend((0..last).map(|_| Unit("t4")));
    lower.extend((0..last).map(|_| Dummy));
    upper.push(Dummy);
    lower.push(Dummy);
    [upper, lower]
}

/// Two rows for an even count of units on each of t1 and t4, with ten times as many on t2 and t3 in
/// cross-coupled quads. Half of the t4 units close the upper row on each side and half of the t1 units the
/// lower row, so each tail's slots are mirror images about the middle column and no row needs a dummy
/// inside. The drawn centroids share one axis where the vf gap falls in the middle too, as at two units.
pub fn symmetric_plan(units: usize) -> Result<[Vec<Slot>; 2], String> {
    if units == 0 || !units.is_multiple_of(2) {
        return Err(format!(
            "a symmetric bank takes an even count of gm1 and gm4 units, not {units}"
        ));
    }
    use Slot::*;
    let side = units / 2;
    let mut upper = vec![Dummy];
    let mut lower = vec![Dummy];
    upper.extend((0..side).map(|_| Unit("t4")));
    lower.extend((0..side).map(|_| Unit("t1")));
    for _ in 0..5 * units {
        upper.extend([Unit("t2"), Unit("t3")]);
        lower.extend([Unit("t3"), Unit("t2")]);
    }
    upper.extend((0..side).map(|_| Unit("t4")));
    lower.extend((0..side).map(|_| Unit("t1")));
    upper.push(Dummy);
    lower.push(Dummy);
    Ok([upper, lower])
}

/// The channel's bank at `units` units on each of gm1 and gm4 and ten times as many on gm2 and gm3, so the
/// tails stay 10:10:1:1 in current. One unit each takes `plan(5, 1, 1)`; an even count the symmetric plan.
pub fn channel_plan(units: usize) -> Result<[Vec<Slot>; 2], String> {
    match units {
        1 => Ok(plan(5, 1, 1)),
        _ => symmetric_plan(units),
    }
}

/// Name of the device in a slot; row 0 is the upper row.
pub fn device_name(row: usize, column: usize, slot: Slot) -> String {
    match slot {
        Slot::Unit(tail) => format!("tail_{row}_{column}_{tail}"),
        Slot::Dummy => format!("tail_{row}_{column}_dummy"),
    }
}

/// Every slot as one sg13_hv_nmos, row by row. A dummy has all four terminals on vss.
pub fn devices(rows: &[Vec<Slot>], w: i64, l: i64) -> Vec<Device> {
    let mut devices = vec![];
    for (row, slots) in rows.iter().enumerate() {
        for (column, slot) in slots.iter().enumerate() {
            let (drain, gate) = match slot {
                Slot::Unit(tail) => (*tail, "vf"),
                Slot::Dummy => ("vss", "vss"),
            };
            devices.push(Device {
                name: device_name(row, column, *slot),
                kind: MosKind::HvNmos,
                drain: drain.into(),
                gate: gate.into(),
                source: "vss".into(),
                body: "vss".into(),
                w,
                l,
                fingers: 1,
            });
        }
    }
    devices
}

/// Fails unless the units of both groups share one centroid. Each unit is given by its channel box.
pub fn check_centroids(units: &[(&str, Rect)], groups: [&str; 2]) -> Result<(), String> {
    // sums of doubled centres, so that the comparison stays exact in integers
    struct Sums {
        x: i128,
        y: i128,
        count: i128,
    }
    let sum = |group: &str| {
        let mut sums = Sums {
            x: 0,
            y: 0,
            count: 0,
        };
        for (_, r) in units.iter().filter(|(net, _)| *net == group) {
            sums.x += (r.x0 + r.x1) as i128;
            sums.y += (r.y0 + r.y1) as i128;
            sums.count += 1;
        }
        if sums.count == 0 {
            return Err(format!("no {group} units to take a centroid of"));
        }
        Ok(sums)
    };
    let (a, b) = (sum(groups[0])?, sum(groups[1])?);
    let dx = a.x * b.count - b.x * a.count;
    let dy = a.y * b.count - b.y * a.count;
    if dx != 0 || dy != 0 {
        let scale = (2 * a.count * b.count) as f64;
        return Err(format!(
            "the centroids of {} and {} lie ({:.1}, {:.1}) nm apart",
            groups[0],
            groups[1],
            dx as f64 / scale,
            dy as f64 / scale
        ));
    }
    Ok(())
}

fn check_plan(rows: &[Vec<Slot>]) -> Result<(), String> {
    if rows.len() != 2 {
        return Err(format!("the bank is drawn in two rows, not {}", rows.len()));
    }
    if rows[0].len() != rows[1].len() {
        return Err(format!(
            "the rows hold {} and {} slots; the columns must line up",
            rows[0].len(),
            rows[1].len()
        ));
    }
    for (index, row) in rows.iter().enumerate() {
        if row.first() != Some(&Slot::Dummy) || row.last() != Some(&Slot::Dummy) {
            return Err(format!("row {index} must begin and end with a dummy"));
        }
        let units: Vec<usize> = (0..row.len()).filter(|&c| row[c] != Slot::Dummy).collect();
        let (first, last) = match (units.first(), units.last()) {
            (Some(first), Some(last)) => (*first, *last),
            _ => return Err(format!("row {index} holds no unit")),
        };
        // a dummy's gate reaches the ring at head level, past the row's end
        if let Some(column) = (first..=last).find(|&c| row[c] == Slot::Dummy) {
            return Err(format!(
                "row {index} has a dummy between its units, in column {column}"
            ));
        }
        if let Some(Slot::Unit(net)) = row
            .iter()
            .find(|s| matches!(s, Slot::Unit(net) if !TAILS.contains(net)))
        {
            return Err(format!(
                "row {index} has a unit on {net}, which is no tail net"
            ));
        }
    }
    for tail in TAILS {
        if !rows.iter().flatten().any(|s| *s == Slot::Unit(tail)) {
            return Err(format!("no unit drives {tail}"));
        }
    }
    Ok(())
}

/// Columns in twos, each pair on one active with its source between the gates; an odd last column stands alone.
fn groups(columns: usize) -> Vec<Range<usize>> {
    (0..columns)
        .step_by(2)
        .map(|start| start..(start + 2).min(columns))
        .collect()
}

/// The gap after this group carries the vf wire: units on both sides in both rows, nearest the middle.
fn vf_gap(rows: &[Vec<Slot>], groups: &[Range<usize>]) -> Result<usize, String> {
    let columns = rows[0].len() as i64;
    (0..groups.len() - 1)
        .filter(|&g| {
            rows.iter().all(|row| {
                row[groups[g].end - 1] != Slot::Dummy && row[groups[g + 1].start] != Slot::Dummy
            })
        })
        .min_by_key(|&g| (2 * groups[g].end as i64 - columns).abs())
        .ok_or_else(|| {
            "no gap between two groups has units on both sides in both rows to pass vf".into()
        })
}

/// One row of the bank, heads up, before it is placed.
struct Lane {
    layout: Layout,
    /// strips that reach a track
    strips: Vec<Terminal>,
    /// Metal1 over the heads of every unit
    bar: Rect,
    channels: Vec<(Slot, Rect)>,
}

fn draw_lane(
    row: usize,
    slots: &[Slot],
    groups: &[Range<usize>],
    starts: &[i64],
    w: i64,
    l: i64,
    span: (i64, i64),
) -> Result<Lane, String> {
    let mut layout = Layout::new("lane");
    let mut strips = vec![];
    let mut raised = vec![];
    let mut heads = vec![];
    let mut channels = vec![];
    let drain = |slot: Slot| match slot {
        Slot::Unit(tail) => tail.to_string(),
        Slot::Dummy => "vss".to_string(),
    };
    for (group, start) in groups.iter().zip(starts) {
        let members = &slots[group.clone()];
        let mut diffusions = vec![drain(members[0]), "vss".to_string()];
        if let Some(second) = members.get(1) {
            diffusions.push(drain(*second));
        }
        let fingers = members
            .iter()
            .enumerate()
            .map(|(i, slot)| {
                Finger::new(
                    &device_name(row, group.start + i, *slot),
                    if *slot == Slot::Dummy { "vss" } else { "vf" },
                )
            })
            .collect();
        let drawn = draw_row(&RowSpec {
            kind: MosKind::HvNmos,
            w,
            l,
            fingers,
            diffusions,
            body: "vss".into(),
        })?;
        layout.place(&drawn.layout, *start, 0);

        for (i, strip) in drawn.strips.iter().enumerate() {
            let rect = strip.rect.shift(*start, 0);
            let beside = [i.checked_sub(1), (i < members.len()).then_some(i)];
            let dummies_only = beside.iter().flatten().all(|&g| members[g] == Slot::Dummy);
            if strip.net == "vss" && dummies_only {
                raised.push(rect);
            } else {
                strips.push(Terminal {
                    net: strip.net.clone(),
                    rect,
                });
            }
        }
        for (i, slot) in members.iter().enumerate() {
            heads.push((*slot, drawn.heads[i].rect.shift(*start, 0)));
            let gate = drawn.gates[i].shift(*start, 0);
            channels.push((*slot, gate.intersect_y(drawn.active.y0, drawn.active.y1)));
        }
    }

    // gate bar over the units
    let bar = heads
        .iter()
        .filter(|(s, _)| *s != Slot::Dummy)
        .map(|(_, r)| *r)
        .reduce(|a, b| a.union(&b))
        .ok_or("a row without units")?;
    layout.add(Layer::Metal1, bar);

    // dummies tied to the ring at head level
    let mut left = span.0;
    let mut right = span.1;
    for (_, head) in heads.iter().filter(|(s, _)| *s == Slot::Dummy) {
        if head.x1 < bar.x0 {
            left = left.max(head.x1);
        } else {
            right = right.min(head.x0);
        }
    }
    for strip in &raised {
        layout.add(
            Layer::Metal1,
            Rect::new(strip.x0, strip.y0, strip.x1, bar.y1),
        );
        if strip.x1 < bar.x0 {
            left = left.max(strip.x1);
        } else if strip.x0 > bar.x1 {
            right = right.min(strip.x0);
        } else {
            return Err(format!(
                "row {row}: a dummy's strip at {strip} lies among the units"
            ));
        }
    }
    layout.add(Layer::Metal1, Rect::new(span.0, bar.y0, left, bar.y1));
    layout.add(Layer::Metal1, Rect::new(right, bar.y0, span.1, bar.y1));

    Ok(Lane {
        layout,
        strips,
        bar,
        channels,
    })
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Reach {
    Upper,
    Lower,
    Both,
}

/// The tail bank drawn from a plan: units of w by l nm with gates on vf and sources on vss, in one p+ ring.
///
/// The upper row has its gate heads on top and the lower row is its mirror image, so that the drains of both
/// rows drop on Metal2 to the Metal3 tracks between them. A net in both rows has a track for each row,
/// because the quads cross over, and the two are joined beside the rows.
pub fn tail_bank(name: &str, w: i64, l: i64, rows: &[Vec<Slot>]) -> Result<Cell, String> {
    check_size(MosKind::HvNmos, w, l).map_err(|e| format!("{name}: {e}"))?;
    check_plan(rows).map_err(|e| format!("{name}: {e}"))?;

    // groups along the rows, one wide gap for vf
    let groups = groups(rows[0].len());
    let vf_after = vf_gap(rows, &groups).map_err(|e| format!("{name}: {e}"))?;
    let mut starts = vec![];
    let mut x = 0;
    let mut vf_x = 0;
    for (index, group) in groups.iter().enumerate() {
        starts.push(x);
        let slots = group.len() as i64;
        x += 2 * SD_END + slots * l + (slots - 1) * SD_INNER;
        if index == vf_after {
            vf_x = x + VF_GAP / 2;
        }
        x += if index == vf_after { VF_GAP } else { DUMMY_GAP };
    }
    let width = x - DUMMY_GAP;
    let margin = TGO_C.value + TGO_B.value;
    let span = (-margin, width + margin);
    let upper = draw_lane(0, &rows[0], &groups, &starts, w, l, span)?;
    let lower = draw_lane(1, &rows[1], &groups, &starts, w, l, span)?;

    // tracks from the upper row down
    let nets = |lane: &Lane| {
        let mut found: Vec<String> = vec![];
        for (slot, _) in &lane.channels {
            if let Slot::Unit(net) = slot {
                if !found.iter().any(|n| n == net) {
                    found.push(net.to_string());
                }
            }
        }
        found
    };
    let (upper_nets, lower_nets) = (nets(&upper), nets(&lower));
    let shared: Vec<String> = upper_nets
        .iter()
        .filter(|n| lower_nets.contains(n))
        .cloned()
        .collect();
    if shared.len() > 2 {
        return Err(format!(
            "{name}: {} nets in both rows; the sides have room for two joiners",
            shared.len()
        ));
    }
    let mut stack: Vec<(String, Reach)> = vec![];
    stack.extend(
        upper_nets
            .iter()
            .filter(|n| !shared.contains(n))
            .map(|n| (n.clone(), Reach::Upper)),
    );
    stack.extend(shared.iter().map(|n| (n.clone(), Reach::Upper)));
    stack.push(("vf".into(), Reach::Both));
    stack.push(("vss".into(), Reach::Both));
    stack.extend(shared.iter().rev().map(|n| (n.clone(), Reach::Lower)));
    stack.extend(
        lower_nets
            .iter()
            .filter(|n| !shared.contains(n))
            .map(|n| (n.clone(), Reach::Lower)),
    );
    let track_y = |k: usize| -GAT_C.value - TRACK_OFFSET - k as i64 * TRACK_PITCH;
    let find = |net: &str, reach: Reach| {
        stack
            .iter()
            .position(|(n, r)| n == net && (*r == reach || *r == Reach::Both))
            .map(track_y)
            .ok_or_else(|| format!("{name}: no track for {net}"))
    };

    // rows placed about the tracks
    let lower_top = track_y(stack.len() - 1) - TRACK_OFFSET - GAT_C.value;
    let flip = |r: &Rect| r.mirror_y().shift(0, lower_top);
    let mut layout = Layout::new(name);
    layout.place(&upper.layout, 0, 0);
    for (layer, r) in &lower.layout.shapes {
        layout.add(*layer, flip(r));
    }
    let mut units: Vec<(&str, Rect)> = vec![];
    for (slot, channel) in upper
        .channels
        .iter()
        .map(|(s, c)| (s, *c))
        .chain(lower.channels.iter().map(|(s, c)| (s, flip(c))))
    {
        if let Slot::Unit(net) = slot {
            units.push((net, channel));
        }
    }
    check_centroids(&units, MATCHED).map_err(|e| format!("{name}: {e}"))?;

    // oxide and ring
    let interior = Rect::new(0, lower_top - w - HEAD_TOP, width, w + HEAD_TOP);
    let thick_oxide = interior.grow(TGO_C.value);
    layout.add(Layer::ThickGateOx, thick_oxide);
    let ring = draw_ring(
        &mut layout,
        RingKind::PTap,
        "vss",
        thick_oxide.grow(TGO_B.value),
    );
    if (ring.inner.x0, ring.inner.x1) != span {
        return Err(format!("{name}: the ring does not meet the dummies' ties"));
    }
    let mut tracks = vec![];
    for (k, (net, _)) in stack.iter().enumerate() {
        let rect = Rect::new(
            ring.outer.x0,
            track_y(k) - WIRE / 2,
            ring.outer.x1,
            track_y(k) + WIRE / 2,
        );
        layout.add(Layer::Metal3, rect);
        tracks.push(Terminal {
            net: net.clone(),
            rect,
        });
    }

    // Metal2 from the strips and the gate bars
    for strip in &upper.strips {
        drop(
            &mut layout,
            strip.rect.cx(),
            strip.rect.y0 + WIRE / 2,
            find(&strip.net, Reach::Upper)?,
        );
    }
    for strip in &lower.strips {
        let rect = flip(&strip.rect);
        drop(
            &mut layout,
            rect.cx(),
            rect.y1 - WIRE / 2,
            find(&strip.net, Reach::Lower)?,
        );
    }
    let vf_y = find("vf", Reach::Both)?;
    drop(&mut layout, vf_x, upper.bar.cy(), vf_y);
    drop(&mut layout, vf_x, flip(&lower.bar).cy(), vf_y);

    // joiners of the nets in both rows, one on each side
    for (index, net) in shared.iter().enumerate() {
        let x = if index == 0 {
            ring.inner.x0 + JOINER
        } else {
            ring.inner.x1 - JOINER
        };
        let (top, bottom) = (find(net, Reach::Upper)?, find(net, Reach::Lower)?);
        via2(&mut layout, x, top);
        via2(&mut layout, x, bottom);
        layout.add(
            Layer::Metal2,
            Rect::new(
                x - WIRE / 2,
                bottom - WIRE / 2,
                x + WIRE / 2,
                top + WIRE / 2,
            ),
        );
    }

    // ties from the ring to the vss track
    let vss_y = find("vss", Reach::Both)?;
    for side in [ring.left(), ring.right()] {
        drop(&mut layout, side.cx(), vss_y + TRACK_PITCH, vss_y);
    }

    // ports
    for port in PORTS {
        match tracks.iter().find(|t| t.net == port) {
            Some(track) => layout.label(Layer::Metal3, port, &track.rect),
            None if port == ring.net => layout.label(Layer::Metal1, port, &ring.left()),
            None => {
                return Err(format!(
                    "{name}: port {port} has no metal to carry its label"
                ))
            }
        }
    }
    let circuit = Circuit {
        name: name.into(),
        ports: PORTS.map(String::from).to_vec(),
        devices: devices(rows, w, l),
        ..Default::default()
    };
    circuit.validate()?;
    Ok(Cell {
        layout: layout.at_origin(),
        circuit,
    })
}
