use circuit::{Capacitor, Circuit, Device, MosKind};
use layout::lef::pin_shapes;
use layout::rules::*;
use layout::{Layer, Layout, Rect};
use primitives::block::{drop, Block, WIRE};
use primitives::cap_array::cap_array;
use primitives::devices::{hv_device, mirror};
use primitives::ring::RING;
use primitives::tail_bank::tail_bank;
pub use primitives::tail_bank::{channel_plan, Slot, TAILS};
use primitives::{Cell, Terminal};

use crate::ota::{spine, spine_x};
use crate::Sizes;

pub const PORTS: [&str; 7] = ["vin", "out", "vcm", "vf", "vb", "vdd", "vss"];

/// The tank node, which the output follower buffers onto out.
pub const TANK: &str = "v1";

/// Inputs and output of each transconductor, as (name, non-inverting, inverting, output).
pub const TRANSCONDUCTORS: [(&str, &str, &str, &str); 4] = [
    ("gm1", "vin", "vcm", TANK),
    ("gm2", "vcm", "v2", TANK),
    ("gm3", TANK, "vcm", "v2"),
    ("gm4", "vcm", TANK, TANK),
];

/// Side of the square cap_cmim unit of the two state capacitors by default, in nm, and the units per capacitor.
pub const CAP_UNIT: i64 = 9075;
pub const CAP_UNITS: usize = 16;

/// Fingers of the output follower, whose size is the pair's 8/2 um by default.
pub const FOLLOWER_FINGERS: u32 = 2;

/// The tail bank's two rows, as drawn by `tail_bank`.
pub fn tail_bank_rows(sizes: &Sizes) -> Result<[Vec<Slot>; 2], String> {
    channel_plan(sizes.tail_units as usize)
}

/// Renames the nets of a block's devices and prefixes their names.
fn adopt(devices: Vec<Device>, prefix: &str, nets: &[(&str, &str)]) -> Vec<Device> {
    let map = |net: &str| {
        nets.iter()
            .find(|(from, _)| *from == net)
            .map_or(net.to_string(), |(_, to)| to.to_string())
    };
    devices
        .into_iter()
        .map(|d| Device {
            name: format!("{prefix}_{}", d.name),
            drain: map(&d.drain),
            gate: map(&d.gate),
            source: map(&d.source),
            body: map(&d.body),
            ..d
        })
        .collect()
}

/// The gyrator bandpass channel's netlist, from the same description as its layout.
pub fn channel(sizes: &Sizes) -> Result<Circuit, String> {
    Ok(channel_cell(sizes)?.circuit)
}

/// Width of the straps that cross the channel from edge to edge, and their pitch.
pub const STRAP: i64 = 600;
pub const STRAP_PITCH: i64 = 1200;

/// Length of the straps past every other shape at each side, so that channels abut on their straps alone and
/// the cap arrays of neighbours keep TM1.b (1.64 um) between them.
pub const EDGE: i64 = 1_000;

/// Straps under the tail bank, from the bottom edge up, above the row of the vf tap.
pub const LOW_STRAPS: [&str; 4] = ["vss", "vb", "vin", "vcm"];

/// Pitch of the Metal4 risers that carry nets between blocks.
pub const RISER_PITCH: i64 = 1200;

/// Space between neighbouring blocks, and between the two transconductors of a row.
const BLOCK_GAP: i64 = 1000;
const UNIT_GAP: i64 = 600;

/// Space between the facing rings of the two mirror rows, with the vdd strap in its middle.
const VDD_GAP: i64 = 3 * STRAP;

/// Length of the vf tap on the bottom edge.
const TAP: i64 = 2000;

/// One transconductor without its tail: the mirror's NWell NW.f above the pair's ring, and x and out on
/// Metal2 spines left of the rings, as in `ota`.
struct Unit {
    layout: Layout,
    load: Block,
    pair: Block,
    /// each block track with the channel net that it carries
    tracks: Vec<Terminal>,
    devices: Vec<Device>,
}

impl Unit {
    fn new(name: &str, nets: &[(&str, &str)], sizes: &Sizes) -> Result<Unit, String> {
        let mut load = sizes.load_mirror("load")?;
        let mut pair = sizes.input_pair("pair")?;
        pair.shift(-pair.ring.outer.x0, -pair.ring.outer.y0);
        let well = load
            .layout
            .bbox_of(Layer::NWell)
            .ok_or("the mirror has no NWell")?;
        load.shift(
            -load.ring.outer.x0,
            pair.ring.outer.y1 + NW_F.value - well.y0,
        );

        let mut layout = Layout::new(name);
        layout.place_shapes(&load.layout, 0, 0);
        layout.place_shapes(&pair.layout, 0, 0);
        for (column, net) in ["x", "out"].into_iter().enumerate() {
            let end = |block: &Block| {
                block
                    .track(net)
                    .map(|t| t.rect)
                    .ok_or(format!("{name}: no {net} track"))
            };
            spine(&mut layout, spine_x(column), [end(&load)?, end(&pair)?]);
        }

        let map = |net: &str| {
            nets.iter()
                .find(|(from, _)| *from == net)
                .map_or(net.to_string(), |(_, to)| to.to_string())
        };
        let tracks = load
            .tracks
            .iter()
            .chain(&pair.tracks)
            .map(|t| Terminal {
                net: map(&t.net),
                rect: t.rect,
            })
            .collect();
        let mut devices = adopt(load.devices.clone(), name, nets);
        devices.extend(adopt(pair.devices.clone(), name, nets));
        Ok(Unit {
            layout,
            load,
            pair,
            tracks,
            devices,
        })
    }

    fn shift(&mut self, dx: i64, dy: i64) {
        let mut moved = Layout::new(self.layout.name.clone());
        moved.place(&self.layout, dx, dy);
        self.layout = moved;
        self.load.shift(dx, dy);
        self.pair.shift(dx, dy);
        for t in &mut self.tracks {
            t.rect = t.rect.shift(dx, dy);
        }
    }

    fn flip_y(&mut self) {
        self.layout = self.layout.mirrored_y();
        self.load.flip_y();
        self.pair.flip_y();
        for t in &mut self.tracks {
            t.rect = t.rect.mirror_y();
        }
    }

    fn bbox(&self) -> Result<Rect, String> {
        self.layout
            .bbox()
            .ok_or_else(|| format!("{} is empty", self.layout.name))
    }

    fn well(&self) -> Result<Rect, String> {
        self.load
            .layout
            .bbox_of(Layer::NWell)
            .ok_or_else(|| format!("{}: the mirror has no NWell", self.layout.name))
    }
}

/// The box of a block moved so that its lower left corner lies at (x, y).
fn moved_to(block: &mut Block, x: i64, y: i64) -> Result<Rect, String> {
    let bbox = block.layout.bbox().ok_or("an empty block")?;
    block.shift(x - bbox.x0, y - bbox.y0);
    block.layout.bbox().ok_or_else(|| "an empty block".into())
}

/// A cell's Metal3 tracks, each found under its label, moved by (dx, dy).
fn labelled_tracks(cell: &Cell, dx: i64, dy: i64) -> Result<Vec<Terminal>, String> {
    let found = pin_shapes(&cell.layout, &cell.circuit.ports)?;
    Ok(found
        .into_iter()
        .filter(|(_, layer, _)| *layer == Layer::Metal3)
        .map(|(net, _, rect)| Terminal {
            net,
            rect: rect.shift(dx, dy),
        })
        .collect())
}

fn via(layout: &mut Layout, layer: Layer, size: i64, x: i64, y: i64) {
    layout.add(layer, Rect::centred(x, y, size, size));
}

/// A Metal4 riser at x over [low, high], with a Via3 on every Metal3 terminal of its net that it crosses.
/// Every target must be crossed.
fn riser(
    layout: &mut Layout,
    terminals: &[Terminal],
    net: &str,
    x: i64,
    targets: &[Rect],
    ends: &[i64],
) -> Result<Rect, String> {
    for target in targets {
        if !(target.x0 + WIRE / 2 <= x && x <= target.x1 - WIRE / 2) {
            return Err(format!(
                "channel: the {net} riser at x = {:.3} um misses its track at {target}",
                x as f64 / 1e3
            ));
        }
    }
    let heights: Vec<i64> = targets
        .iter()
        .map(|t| t.cy())
        .chain(ends.iter().copied())
        .collect();
    let (low, high) = match (heights.iter().min(), heights.iter().max()) {
        (Some(low), Some(high)) if low < high => (*low, *high),
        _ => {
            return Err(format!(
                "channel: the {net} riser at x = {:.3} um joins nothing",
                x as f64 / 1e3
            ))
        }
    };
    let wire = Rect::new(x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2);
    layout.add(Layer::Metal4, wire);
    for t in terminals
        .iter()
        .filter(|t| t.net == net && t.rect.x0 + WIRE / 2 <= x && x <= t.rect.x1 - WIRE / 2)
    {
        if low <= t.rect.cy() && t.rect.cy() <= high {
            via(layout, Layer::Via3, V3_A.value, x, t.rect.cy());
        }
    }
    Ok(wire)
}

/// A TopVia1, a Metal5 pad and a Via4 under a TopMetal1 bus at x, clear of the array's Metal5 plate.
/// Returns the height at which a riser meets the Via4.
fn bus_drop(layout: &mut Layout, bus: &Rect, plate: &Rect, x: i64) -> Result<i64, String> {
    let pad = Rect::centred(
        x,
        bus.cy(),
        TV1_A.value + 2 * TV1_C.value,
        TV1_A.value + 2 * TV1_C.value,
    );
    if pad.gap(plate) < M5_B.value as f64
        || pad.x0 < bus.x0 + TV1_D.value
        || pad.x1 > bus.x1 - TV1_D.value
    {
        return Err(format!(
            "channel: no room for a drop from the bus at {bus} at x = {:.3} um",
            x as f64 / 1e3
        ));
    }
    via(layout, Layer::TopVia1, TV1_A.value, x, bus.cy());
    layout.add(Layer::Metal5, pad);
    via(layout, Layer::Via4, V4_A.value, x, bus.cy());
    Ok(bus.cy())
}

/// The gyrator bandpass channel, laid out whole. From the bottom edge up: the vf tap and the vss, vb, vin
/// and vcm straps; the tail bank with the sink and the output follower beside it; gm2 and gm3 with their
/// mirrors above their pairs; the vdd strap; gm1 and gm4 mirrored, so that both rows of mirrors face the
/// strap; and the cap array on top. Metal4 risers carry the nets between blocks, and Metal1 joins every p+ ring.
pub fn channel_cell(sizes: &Sizes) -> Result<Cell, String> {
    let mut units = vec![];
    for (index, (name, plus, minus, output)) in TRANSCONDUCTORS.iter().enumerate() {
        let x = format!("x{}", index + 1);
        let sp = format!("sp{}", index + 1);
        let sn = format!("sn{}", index + 1);
        let nets = [
            ("x", x.as_str()),
            ("out", output),
            ("inp", plus),
            ("inn", minus),
            ("sp", &sp),
            ("sn", &sn),
            ("tail", TAILS[index]),
        ];
        units.push(Unit::new(name, &nets, sizes)?);
    }
    let bank = tail_bank(
        "tail_bank",
        sizes.tail_w,
        sizes.tail_l,
        &tail_bank_rows(sizes)?,
    )?;
    let mut follower = hv_device(
        "follower",
        MosKind::HvNmos,
        sizes.follower_w,
        sizes.follower_l,
        FOLLOWER_FINGERS,
    )?;
    let mut sink = mirror(
        "sink",
        MosKind::HvNmos,
        sizes.tail_w,
        sizes.tail_l,
        &["out"],
        "vb",
        false,
    )?;
    let cap = cap_array(
        "cap_array",
        sizes.cap_unit,
        &[("c1", CAP_UNITS), ("c2", CAP_UNITS)],
    )?;

    // channel width from the widest row
    let unit_box = units[0].bbox()?;
    let bank_box = bank.layout.bbox().ok_or("the tail bank is empty")?;
    let cap_box = cap.layout.bbox().ok_or("the cap array is empty")?;
    let side = |block: &Block| block.layout.bbox().map_or(0, |b| b.width());
    let low_width = bank_box.width() + BLOCK_GAP + side(&sink).max(side(&follower));
    let width = cap_box
        .width()
        .max(2 * unit_box.width() + UNIT_GAP)
        .max(low_width);

    // bank, sink and follower above the straps
    let floor = (LOW_STRAPS.len() as i64 + 1) * STRAP_PITCH;
    let bank_at = (0, floor - bank_box.y0);
    let bank_ring = bank
        .layout
        .bbox_of(Layer::Activ)
        .ok_or("the tail bank has no ring")?
        .shift(bank_at.0, bank_at.1);
    let (sink_x, follower_x) = (width - side(&sink), width - side(&follower));
    let sink_box = moved_to(&mut sink, sink_x, floor)?;
    let follower_box = moved_to(&mut follower, follower_x, sink_box.y1 + BLOCK_GAP)?;

    // two rows of transconductors, the lower ones (gm2, gm3) upright and the upper ones (gm1, gm4) mirrored
    // gm3 sits at the right edge, or further left where a narrow pair would put its t3 and t4 risers past
    // the ends of the bank's tracks
    let row = (bank_ring.y1.max(follower_box.y1) + BLOCK_GAP) - unit_box.y0;
    let bank_reach = labelled_tracks(&bank, bank_at.0, bank_at.1)?
        .iter()
        .filter(|t| t.net == "t3" || t.net == "t4")
        .map(|t| t.rect.x1)
        .min()
        .ok_or("channel: the tail bank has no t3 or t4 track")?;
    let last_tail_riser = units[2].pair.ring.inner.x0 + RISER_PITCH / 2 + RISER_PITCH;
    let right = (width - unit_box.x1).min(bank_reach - WIRE / 2 - last_tail_riser);
    let left = right - unit_box.width() - UNIT_GAP;
    let [gm1, gm2, gm3, gm4] = &mut units[..] else {
        return Err("channel: four transconductors".into());
    };
    gm2.shift(left, row);
    gm3.shift(right, row);
    let facing = gm2.load.ring.outer.y1 + VDD_GAP;
    for (unit, x) in [(&mut *gm1, left), (&mut *gm4, right)] {
        unit.flip_y();
        let y = facing - unit.load.ring.outer.y0;
        unit.shift(x, y);
    }
    let top = gm1.bbox()?.y1.max(gm4.bbox()?.y1);
    let cap_at = (width - cap_box.x1, top + BLOCK_GAP - cap_box.y0);

    let mut layout = Layout::new("channel");
    layout.place_shapes(&bank.layout, bank_at.0, bank_at.1);
    layout.place_shapes(&sink.layout, 0, 0);
    layout.place_shapes(&follower.layout, 0, 0);
    for unit in [&*gm1, &*gm2, &*gm3, &*gm4] {
        layout.place_shapes(&unit.layout, 0, 0);
    }
    layout.place_shapes(&cap.layout, cap_at.0, cap_at.1);

    // straps
    let mut terminals: Vec<Terminal> = vec![];
    let strap = |index: usize| {
        Rect::new(
            -EDGE,
            index as i64 * STRAP_PITCH,
            width + EDGE,
            index as i64 * STRAP_PITCH + STRAP,
        )
    };
    for (index, net) in LOW_STRAPS.iter().enumerate() {
        terminals.push(Terminal {
            net: net.to_string(),
            rect: strap(index + 1),
        });
    }
    let vdd_y = gm2.load.ring.outer.y1 + (VDD_GAP - STRAP) / 2;
    terminals.push(Terminal {
        net: "vdd".into(),
        rect: Rect::new(-EDGE, vdd_y, width + EDGE, vdd_y + STRAP),
    });
    for t in &terminals {
        layout.add(Layer::Metal3, t.rect);
    }

    // mirrors on the vdd strap, one NWell across the gap
    let vdd_strap = terminals.last().ok_or("no vdd strap")?.rect;
    for (lower, upper) in [(&*gm2, &*gm1), (&*gm3, &*gm4)] {
        for (side, ring) in [
            (lower.load.ring.top(), &lower.load.ring),
            (upper.load.ring.bottom(), &upper.load.ring),
        ] {
            for x in [ring.outer.x0 + 3 * RING, ring.outer.x1 - 3 * RING] {
                drop(&mut layout, x, side.cy(), vdd_strap.cy());
            }
        }
        let (below, above) = (lower.well()?, upper.well()?);
        layout.add(
            Layer::NWell,
            Rect::new(below.x0, below.y1, below.x1, above.y0),
        );
    }

    // p+ rings joined on Metal1
    // each lower pair on the ring below it: the tail bank's, or the follower's where a wide bank pushes it right
    for unit in [&*gm2, &*gm3] {
        let ring = unit.pair.ring.outer;
        let below = [bank_ring, follower.ring.outer]
            .into_iter()
            .map(|under| (under, ring.x0.max(under.x0) + RING))
            .find(|(under, x)| x + 2 * RING <= ring.x1.min(under.x1));
        let Some((under, x)) = below else {
            return Err(format!(
                "channel: {} lies above neither the tail bank nor the follower",
                unit.layout.name
            ));
        };
        layout.add(
            Layer::Metal1,
            Rect::new(x, under.y1 - RING, x + RING, ring.y0 + RING),
        );
    }
    for (lower, upper) in [(&*gm2, &*gm1), (&*gm3, &*gm4)] {
        let (below, above) = (lower.pair.ring.outer, upper.pair.ring.outer);
        layout.add(
            Layer::Metal1,
            Rect::new(below.x1 - RING, below.y1 - RING, below.x1, above.y0 + RING),
        );
    }
    let y = bank_ring.y0.max(sink.ring.outer.y0) + RING;
    layout.add(
        Layer::Metal1,
        Rect::new(bank_ring.x1 - RING, y, sink.ring.outer.x0 + RING, y + RING),
    );
    let x = follower.ring.outer.x0;
    layout.add(
        Layer::Metal1,
        Rect::new(
            x,
            sink.ring.outer.y1 - RING,
            x + RING,
            follower.ring.outer.y0 + RING,
        ),
    );

    // every Metal3 track with its channel net
    terminals.extend(labelled_tracks(&bank, bank_at.0, bank_at.1)?);
    for unit in [&*gm1, &*gm2, &*gm3, &*gm4] {
        terminals.extend(unit.tracks.iter().cloned());
    }
    let follower_nets = [("d", "vdd"), ("g", TANK), ("s", "out")];
    for t in &follower.tracks {
        let net = follower_nets
            .iter()
            .find(|(from, _)| *from == t.net)
            .map_or(t.net.clone(), |(_, to)| to.to_string());
        terminals.push(Terminal { net, rect: t.rect });
    }
    terminals.extend(sink.tracks.iter().cloned());
    let vf_x = 3 * RISER_PITCH;
    let tap = Rect::new(vf_x - TAP / 2, 0, vf_x + TAP / 2, STRAP);
    layout.add(Layer::Metal3, tap);
    terminals.push(Terminal {
        net: "vf".into(),
        rect: tap,
    });

    // the cap array's buses and plate
    let cap_pins = pin_shapes(&cap.layout, &cap.circuit.ports)?;
    let pin = |net: &str| {
        cap_pins
            .iter()
            .find(|(n, _, _)| n == net)
            .map(|(_, _, r)| r.shift(cap_at.0, cap_at.1))
            .ok_or(format!("channel: the cap array has no {net}"))
    };
    let (c1_bus, c2_bus, plate) = (pin("c1")?, pin("c2")?, pin("vss")?);

    // risers
    let find = |net: &str, within: &Rect| -> Result<Vec<Rect>, String> {
        let found: Vec<Rect> = terminals
            .iter()
            .filter(|t| t.net == net && within.contains(&t.rect))
            .map(|t| t.rect)
            .collect();
        if found.is_empty() {
            return Err(format!("channel: no {net} track in {within}"));
        }
        Ok(found)
    };
    let everywhere = Rect::new(-EDGE, 0, width + EDGE, cap_at.1 + cap_box.y1);
    let strap_of = |net: &str| find(net, &Rect::new(-EDGE, 0, width + EDGE, floor));
    let in_bank = |net: &str| find(net, &bank_ring);
    let in_unit = |unit: &Unit, net: &str| find(net, &unit.pair.ring.outer);
    let columns = |from: i64, count: usize| {
        (0..count as i64)
            .map(|k| from + k * RISER_PITCH)
            .collect::<Vec<i64>>()
    };
    let l = columns(gm2.pair.ring.inner.x0 + RISER_PITCH, 6);
    // the vss riser climbs from the straps to the array's plate near its left edge
    let vss_x = cap_at.0 + RISER_PITCH;
    let r = columns(gm3.pair.ring.inner.x0 + RISER_PITCH / 2, 4);
    let f = columns(follower.ring.inner.x0 + RISER_PITCH, 3);
    let concat = |parts: Vec<Vec<Rect>>| parts.into_iter().flatten().collect::<Vec<Rect>>();
    let mut wires: Vec<(String, Rect)> = vec![];
    let plans: Vec<(&str, i64, Vec<Rect>, Vec<i64>)> = vec![
        (
            "t2",
            l[0],
            concat(vec![in_bank("t2")?, in_unit(gm2, "t2")?]),
            vec![],
        ),
        (
            "t1",
            l[1],
            concat(vec![in_bank("t1")?, in_unit(gm1, "t1")?]),
            vec![],
        ),
        (
            "vcm",
            l[2],
            concat(vec![
                strap_of("vcm")?,
                in_unit(gm2, "vcm")?,
                in_unit(gm1, "vcm")?,
            ]),
            vec![],
        ),
        (
            "vin",
            l[3],
            concat(vec![strap_of("vin")?, in_unit(gm1, "vin")?]),
            vec![],
        ),
        (
            "v2",
            l[4],
            in_unit(gm2, "v2")?,
            vec![bus_drop(&mut layout, &c2_bus, &plate, l[4])?],
        ),
        (
            TANK,
            l[5],
            concat(vec![in_unit(gm1, TANK)?, in_unit(gm2, TANK)?]),
            vec![bus_drop(&mut layout, &c1_bus, &plate, l[5])?],
        ),
        (
            "t3",
            r[0],
            concat(vec![in_bank("t3")?, in_unit(gm3, "t3")?]),
            vec![],
        ),
        (
            "t4",
            r[1],
            concat(vec![in_bank("t4")?, in_unit(gm4, "t4")?]),
            vec![],
        ),
        (
            "vcm",
            r[2],
            concat(vec![
                strap_of("vcm")?,
                in_unit(gm3, "vcm")?,
                in_unit(gm4, "vcm")?,
            ]),
            vec![],
        ),
        (
            "v2",
            r[3],
            in_unit(gm3, "v2")?,
            vec![bus_drop(&mut layout, &c2_bus, &plate, r[3])?],
        ),
        (
            TANK,
            f[0],
            concat(vec![
                in_unit(gm4, TANK)?,
                in_unit(gm3, TANK)?,
                find(TANK, &follower.ring.outer)?,
            ]),
            vec![bus_drop(&mut layout, &c1_bus, &plate, f[0])?],
        ),
        (
            "vdd",
            f[1],
            concat(vec![
                find("vdd", &everywhere)?
                    .into_iter()
                    .filter(|r| r.width() == width + 2 * EDGE)
                    .collect(),
                find("vdd", &follower.ring.outer)?,
            ]),
            vec![],
        ),
        (
            "out",
            f[2],
            concat(vec![
                find("out", &follower.ring.outer)?,
                find("out", &sink.ring.outer)?,
            ]),
            vec![],
        ),
        (
            "vb",
            sink.ring.inner.x0 + RISER_PITCH,
            concat(vec![find("vb", &sink.ring.outer)?, strap_of("vb")?]),
            vec![],
        ),
        (
            "vss",
            vss_x,
            concat(vec![strap_of("vss")?, in_bank("vss")?]),
            vec![],
        ),
        ("vf", vf_x, concat(vec![vec![tap], in_bank("vf")?]), vec![]),
    ];
    for (net, x, targets, ends) in plans {
        let wire = riser(&mut layout, &terminals, net, x, &targets, &ends)?;
        wires.push((net.to_string(), wire));
    }

    // the array's Metal5 plate on the vss riser
    let plate_y = plate.y0 + RISER_PITCH;
    if !(plate.x0 + V4_A.value < vss_x && vss_x < plate.x1 - V4_A.value) {
        return Err("channel: the vss riser passes beside the array's plate".into());
    }
    via(&mut layout, Layer::Via4, V4_A.value, vss_x, plate_y);
    let vss_wire = wires
        .iter_mut()
        .find(|(net, _)| net == "vss")
        .ok_or("no vss riser")?;
    let reach = Rect::new(
        vss_x - WIRE / 2,
        vss_wire.1.y1,
        vss_x + WIRE / 2,
        plate_y + WIRE / 2,
    );
    layout.add(Layer::Metal4, reach);
    vss_wire.1 = vss_wire.1.union(&reach);
    for (i, (net, a)) in wires.iter().enumerate() {
        for (other, b) in &wires[i + 1..] {
            if net != other && a.grow(M4_B.value).overlaps(b) {
                return Err(format!(
                    "channel: the {net} and {other} risers lie closer than {}",
                    M4_B.name
                ));
            }
        }
    }

    // ports on the straps, the vf tap and the follower's source track
    let follower_out = terminals
        .iter()
        .find(|t| t.net == "out" && follower.ring.outer.contains(&t.rect))
        .map(|t| t.rect);
    for port in PORTS {
        let rect = match port {
            "vf" => Some(tap),
            "out" => follower_out,
            _ => terminals
                .iter()
                .find(|t| t.net == port && t.rect.width() == width + 2 * EDGE)
                .map(|t| t.rect),
        };
        let rect = rect.ok_or(format!(
            "channel: port {port} has no metal to carry its label"
        ))?;
        layout.label(Layer::Metal3, port, &rect);
    }

    // one description for both views
    let mut circuit = Circuit::new("channel", &PORTS);
    for unit in [&*gm1, &*gm2, &*gm3, &*gm4] {
        circuit.devices.extend(unit.devices.iter().cloned());
    }
    circuit.devices.extend(bank.circuit.devices.iter().cloned());
    circuit
        .devices
        .extend(adopt(follower.devices.clone(), "follower", &follower_nets));
    circuit.devices.extend(sink.devices.iter().cloned());
    let tops = [("c1", TANK), ("c2", "v2")];
    for c in &cap.circuit.capacitors {
        let plus = tops
            .iter()
            .find(|(from, _)| *from == c.plus)
            .map_or(c.plus.clone(), |(_, to)| to.to_string());
        circuit.capacitors.push(Capacitor { plus, ..c.clone() });
    }
    circuit.validate()?;
    Ok(Cell {
        layout: layout.at_origin(),
        circuit,
    })
}
