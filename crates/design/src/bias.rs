use circuit::{Capacitor, Circuit, MosKind, Resistor};
use layout::lef::pin_shapes;
use layout::rules::*;
use layout::{Label, Layer, Layout, Rect};
use primitives::block::{build, via1, via2, Block, RowBlock, VIA, WIRE};
use primitives::devices::mirror;
use primitives::ladder::{ladder_segment, PAD};
use primitives::ring::RING;
use primitives::row::{orient, spread, Finger, RowSpec};
use primitives::{Cell, Terminal};

use crate::Sizes;

pub const PORTS: [&str; 6] = ["top", "bottom", "vref", "vb", "vdd", "vss"];

/// Area ratio of the PTAT pair, and the ladder units in series that make R_ptat.
pub const RATIO: usize = 8;
pub const PTAT_SEGMENTS: usize = 14;

/// Fingers of the core's diode side; the degenerated side has RATIO times as many, half on each end.
pub const CORE_FINGERS: usize = 4;
pub const CORE_W: i64 = 10_000;
pub const CORE_L: i64 = 2_000;
pub const CASCODE_FINGERS: usize = 1;

/// The PMOS unit of every mirror on pb.
pub const UNIT_W: i64 = 2_000;
pub const UNIT_L: i64 = 4_000;

/// Drain of each pair of mirror units, left to right. Each side of the core takes four units, the ladder
/// eight and the vb diode four; vcas and the follower's tail take one unit each at the row's ends.
pub const MIRROR_PAIRS: [&str; 10] = [
    "vb", "na", "top", "pb", "top", "top", "pb", "top", "na", "vb",
];

/// Units in series from vdd to the replica, so that it carries a tenth of one unit's current.
pub const STACK: usize = 10;

/// Side of the compensation capacitor from the follower's output to the bottom tap, in nm: 800 um2, about
/// 1.2 pF, which holds the overshoot of a step under 3% with 4 pF of tail gates on the bottom tap.
pub const MILLER_SIDE: i64 = 28_280;

/// Space between the boxes of stacked blocks.
const BLOCK_GAP: i64 = 2_000;

/// Pitch of the Metal4 risers in the channel left of the blocks.
const RISER_PITCH: i64 = 1_200;

/// Nets carried between blocks, one riser each, from the left.
const RISERS: [&str; 15] = [
    "vdd", "vss", "pb", "na", "nac", "nbc", "ns", "vcas", "st", "vb", "vref", "ft", "fd", "g",
    "bottom",
];

fn row_block(
    name: &str,
    kind: MosKind,
    (w, l): (i64, i64),
    fingers: Vec<Finger>,
    diffusions: Vec<&str>,
    tracks: (&[&str], &[&str]),
) -> RowBlock {
    let ring_net = match kind {
        MosKind::HvNmos => "vss",
        MosKind::HvPmos => "vdd",
    };
    RowBlock {
        name: name.into(),
        row: RowSpec {
            kind,
            w,
            l,
            fingers,
            diffusions: diffusions.iter().map(|d| d.to_string()).collect(),
            body: ring_net.into(),
        },
        dummies: true,
        straps: vec![],
        gate_bar: false,
        bar_strap: None,
        below: tracks.0.iter().map(|t| t.to_string()).collect(),
        above: tracks.1.iter().map(|t| t.to_string()).collect(),
        ring_net: ring_net.into(),
        local: vec![],
    }
}

fn fingers(device: &str, gate: &str, count: usize) -> Vec<Finger> {
    (0..count).map(|_| Finger::new(device, gate)).collect()
}

/// Source and drain nets alternating over `count` fingers, starting and ending on `outer`.
fn alternate<'a>(outer: &'a str, inner: &'a str, count: usize) -> Vec<&'a str> {
    (0..=count)
        .map(|i| if i % 2 == 0 { outer } else { inner })
        .collect()
}

fn oriented(mut block: Block, drains: &[(&str, &str)]) -> Result<Block, String> {
    for (device, drain) in drains {
        orient(&mut block.devices, device, drain)?;
    }
    Ok(block)
}

/// The PMOS row on pb: every mirror output in pairs about the middle, the core's diode strapped to the bar.
fn mirror_bank() -> Result<Block, String> {
    let device = |net: &str| match net {
        "vb" => "p_vb",
        "na" => "p_core",
        "pb" => "p_diode",
        "top" => "p_ladder",
        "vcas" => "p_vcas",
        _ => "p_tail",
    };
    let mut diffusions = vec!["vcas", "vdd"];
    let mut row_fingers = vec![Finger::new(device("vcas"), "pb")];
    for net in MIRROR_PAIRS {
        diffusions.extend([net, "vdd"]);
        row_fingers.extend(fingers(device(net), "pb", 2));
    }
    diffusions.push("ft");
    row_fingers.push(Finger::new(device("ft"), "pb"));
    let diode = diffusions
        .iter()
        .position(|d| *d == "pb")
        .ok_or("the mirror bank has no diode")?;
    let mut spec = row_block(
        "mirror_bank",
        MosKind::HvPmos,
        (UNIT_W, UNIT_L),
        row_fingers,
        diffusions,
        (&["vcas", "vb", "na", "top", "pb", "ft", "vdd"], &[]),
    );
    spec.gate_bar = true;
    spec.bar_strap = Some(diode);
    let drains: Vec<(&str, &str)> = ["vb", "na", "pb", "top", "vcas", "ft"]
        .into_iter()
        .map(|net| (device(net), net))
        .collect();
    oriented(build(&spec)?, &drains)
}

/// The reference: STACK units in series on pb from vdd into vref.
fn reference_stack() -> Result<Block, String> {
    let inner: Vec<String> = (1..STACK).map(|k| format!("q{k}")).collect();
    let mut diffusions = vec!["vdd"];
    diffusions.extend(inner.iter().map(|n| n.as_str()));
    diffusions.push("vref");
    let names: Vec<String> = (0..STACK).map(|k| format!("p_ref{k}")).collect();
    let row_fingers = names.iter().map(|n| Finger::new(n, "pb")).collect();
    let mut spec = row_block(
        "reference",
        MosKind::HvPmos,
        (UNIT_W, UNIT_L),
        row_fingers,
        diffusions.clone(),
        (&["vdd", "vref"], &["pb"]),
    );
    spec.gate_bar = true;
    spec.local = inner.clone();
    let drains: Vec<(&str, &str)> = names
        .iter()
        .zip(&diffusions[1..])
        .map(|(n, d)| (n.as_str(), *d))
        .collect();
    oriented(build(&spec)?, &drains)
}

/// Three diode-connected PMOS in series from vdd, the start-up's weak pull-up of st.
fn startup_chain() -> Result<Block, String> {
    let mut spec = row_block(
        "chain",
        MosKind::HvPmos,
        (300, 10_000),
        vec![
            Finger::new("p_chain0", "c1"),
            Finger::new("p_chain1", "c2"),
            Finger::new("p_chain2", "st"),
        ],
        vec!["vdd", "c1", "c2", "st"],
        (&["vdd", "st"], &[]),
    );
    spec.straps = vec![(1, 0), (2, 1), (3, 2)];
    build(&spec)
}

/// The follower's PMOS input pair, common centroid about the output.
fn follower_pair() -> Result<Block, String> {
    let spec = row_block(
        "pair",
        MosKind::HvPmos,
        (2_000, 2_000),
        vec![
            Finger::new("p_in_bottom", "bottom"),
            Finger::new("p_in_vref", "vref"),
            Finger::new("p_in_vref", "vref"),
            Finger::new("p_in_bottom", "bottom"),
        ],
        vec!["fd", "ft", "g", "ft", "fd"],
        (&["fd", "ft", "g", "vdd"], &["vref", "bottom"]),
    );
    oriented(build(&spec)?, &[("p_in_bottom", "fd"), ("p_in_vref", "g")])
}

/// The PTAT pair: the diode side's fingers in the middle, the degenerated side's split to both ends,
/// each group kept apart by an off device with its gate on vss.
fn core() -> Result<Block, String> {
    let side = RATIO * CORE_FINGERS / 2;
    let mut diffusions = alternate("ns", "nbc", side);
    diffusions.extend(alternate("vss", "nac", CORE_FINGERS));
    diffusions.extend(alternate("ns", "nbc", side));
    let mut row_fingers = fingers("n_ptat", "na", side);
    row_fingers.push(Finger::new("n_gap_left", "vss"));
    row_fingers.extend(fingers("n_diode", "na", CORE_FINGERS));
    row_fingers.push(Finger::new("n_gap_right", "vss"));
    row_fingers.extend(fingers("n_ptat", "na", side));
    let spec = row_block(
        "core",
        MosKind::HvNmos,
        (CORE_W, CORE_L),
        row_fingers,
        diffusions,
        (&["ns", "nbc", "nac", "vss"], &["na", "vss"]),
    );
    oriented(build(&spec)?, &[("n_ptat", "nbc"), ("n_diode", "nac")])
}

/// Cascodes of the PTAT pair on vcas, in the same ratio and order as the pair.
fn cascodes() -> Result<Block, String> {
    let side = RATIO * CASCODE_FINGERS / 2;
    let mut diffusions = alternate("nbc", "pb", side);
    diffusions.extend(alternate("nac", "na", CASCODE_FINGERS));
    diffusions.extend(alternate("nbc", "pb", side));
    let mut row_fingers = fingers("n_casc_ptat", "vcas", side);
    row_fingers.push(Finger::new("n_casc_gap_left", "vss"));
    row_fingers.extend(fingers("n_casc_diode", "vcas", CASCODE_FINGERS));
    row_fingers.push(Finger::new("n_casc_gap_right", "vss"));
    row_fingers.extend(fingers("n_casc_ptat", "vcas", side));
    let spec = row_block(
        "cascode",
        MosKind::HvNmos,
        (CORE_W, CORE_L),
        row_fingers,
        diffusions,
        (&["nbc", "pb", "nac", "na", "vss"], &["vcas", "vss"]),
    );
    oriented(
        build(&spec)?,
        &[("n_casc_ptat", "pb"), ("n_casc_diode", "na")],
    )
}

/// A row of fingers on one gate, drains and sources alternating from `outer`, with one bar over the gates.
fn gated_row(
    name: &str,
    (w, l): (i64, i64),
    count: usize,
    gate: &str,
    (outer, inner): (&str, &str),
    drain: &str,
) -> Result<Block, String> {
    let device = format!("n_{name}");
    let mut spec = row_block(
        name,
        MosKind::HvNmos,
        (w, l),
        fingers(&device, gate, count),
        alternate(outer, inner, count),
        (&[outer, inner], &[gate]),
    );
    if !spec.below.iter().any(|t| t == "vss") {
        spec.below.push("vss".into());
    }
    spec.gate_bar = true;
    oriented(build(&spec)?, &[(&device, drain)])
}

/// The stacked blocks from the top: PMOS rows under one vdd, then the NMOS rows.
fn blocks() -> Result<Vec<Block>, String> {
    let tail =
        |name: &str, net: &str| mirror(name, MosKind::HvNmos, 10_000, 4_000, &[net], net, true);
    Ok(vec![
        mirror_bank()?,
        reference_stack()?,
        startup_chain()?,
        follower_pair()?,
        cascodes()?,
        core()?,
        gated_row("sense", (CORE_W, CORE_L), 2, "na", ("st", "vss"), "st")?,
        // the injector pulls pb down to vss, so that vcas starts with the mirror; into na it could leave the
        // cascodes off for 0.7 ms at slow_cold after a start from the zero state with vdd already up
        gated_row("inject", (1_000, 1_000), 1, "st", ("pb", "vss"), "pb")?,
        mirror(
            "vcas",
            MosKind::HvNmos,
            500,
            10_000,
            &["vcas"],
            "vcas",
            true,
        )?,
        tail("replica", "vref")?,
        tail("vbias", "vb")?,
        mirror(
            "load",
            MosKind::HvNmos,
            10_000,
            4_000,
            &["fd", "g"],
            "fd",
            true,
        )?,
        gated_row("sink", (10_000, 4_000), 8, "g", ("vss", "bottom"), "bottom")?,
    ])
}

fn mirrored_x(layout: &Layout, axis: i64) -> Layout {
    Layout {
        name: layout.name.clone(),
        shapes: layout
            .shapes
            .iter()
            .map(|(layer, r)| {
                (
                    *layer,
                    Rect::new(2 * axis - r.x1, r.y0, 2 * axis - r.x0, r.y1),
                )
            })
            .collect(),
        labels: layout
            .labels
            .iter()
            .map(|l| Label {
                x: 2 * axis - l.x,
                ..l.clone()
            })
            .collect(),
    }
}

fn via(layout: &mut Layout, layer: Layer, size: i64, x: i64, y: i64) {
    layout.add(layer, Rect::centred(x, y, size, size));
}

/// The bias cell: the PTAT core with its start-up and cascodes, the mirrors into the ladder's top tap, the
/// replica and the vb diode, and the follower that holds the ladder's bottom tap at the replica's gate. The
/// blocks are stacked in one column with R_ptat and the compensation capacitor below them, and every net
/// between blocks runs on a Metal4 riser in a channel left of the column.
pub fn bias_cell(sizes: &Sizes) -> Result<Cell, String> {
    let channel = (RISERS.len() as i64 + 1) * RISER_PITCH;
    let riser_x = |net: &str| {
        RISERS
            .iter()
            .position(|n| *n == net)
            .map(|k| (k as i64 + 1) * RISER_PITCH)
            .ok_or_else(|| format!("bias: no riser for {net}"))
    };
    let mut layout = Layout::new("bias");
    let mut terminals: Vec<Terminal> = vec![];
    let mut circuit = Circuit::new("bias", &PORTS);

    // blocks, each ring's left edge on the channel
    let mut y = 0;
    for mut block in blocks()? {
        let bbox = block.layout.bbox().ok_or("bias: an empty block")?;
        block.shift(channel - block.ring.outer.x0, y - bbox.y1);
        y = block.layout.bbox().ok_or("bias: an empty block")?.y0 - BLOCK_GAP;
        layout.place_shapes(&block.layout, 0, 0);
        for track in &block.tracks {
            let reach = Rect::new(0, track.rect.y0, track.rect.x0, track.rect.y1);
            layout.add(Layer::Metal3, reach);
            terminals.push(Terminal {
                net: track.net.clone(),
                rect: reach.union(&track.rect),
            });
        }
        circuit.devices.extend(block.devices);
    }

    // R_ptat: ladder units stacked ring on ring, every other one turned about its middle, so that each
    // unit's b head lies over the next unit's a head
    let unit = ladder_segment("ptat", sizes.segment_w, sizes.segment_l)?;
    // units abut ring on ring; their pSD reaches past the rings' active
    let unit_box = unit
        .layout
        .bbox_of(Layer::Activ)
        .ok_or("bias: the ladder unit has no ring")?;
    let pins = pin_shapes(&unit.layout, &["a".into(), "b".into()])?;
    let pad = |net: &str| {
        pins.iter()
            .find(|(n, _, _)| n == net)
            .map(|(_, _, r)| *r)
            .ok_or(format!("bias: the ladder unit has no {net}"))
    };
    let (a, b) = (pad("a")?, pad("b")?);
    let axis = (unit_box.x0 + unit_box.x1) / 2;
    if Rect::new(2 * axis - a.x1, a.y0, 2 * axis - a.x0, a.y1) != b {
        return Err("bias: the ladder unit is not symmetric about its middle".into());
    }
    let (dx, shift_y) = (channel - unit_box.x0, |y: i64| y - unit_box.y1);
    let (a, b) = (a.shift(dx, 0), b.shift(dx, 0));
    let mut heads = vec![];
    for k in 0..PTAT_SEGMENTS {
        let drawn = if k % 2 == 0 {
            unit.layout.clone()
        } else {
            mirrored_x(&unit.layout, axis)
        };
        let dy = shift_y(y);
        layout.place_shapes(&drawn, dx, dy);
        // the a and b heads of this unit
        heads.push(if k % 2 == 0 {
            (a.shift(0, dy), b.shift(0, dy))
        } else {
            (b.shift(0, dy), a.shift(0, dy))
        });
        y -= unit_box.height();
        let net = |i: usize| match i {
            0 => "ns".to_string(),
            i if i == PTAT_SEGMENTS => "vss".to_string(),
            i => format!("r{i}"),
        };
        circuit.resistors.push(Resistor {
            name: format!("ptat{k}"),
            a: net(k),
            b: net(k + 1),
            body: "vss".into(),
            w: sizes.segment_w,
            l: sizes.segment_l,
        });
    }
    for pair in heads.windows(2) {
        let (upper, lower) = (pair[0].1, pair[1].0);
        layout.add(
            Layer::Metal2,
            Rect::new(upper.x0, lower.y0, upper.x1, upper.y1),
        );
    }
    let ptat_bottom = y;

    // ns onto a track at the top head, and the last unit's b head and the rings onto vss
    let top_head = heads[0].0;
    via2(&mut layout, top_head.cx(), top_head.cy());
    let ns_track = Rect::new(
        0,
        top_head.cy() - WIRE / 2,
        top_head.cx() + VIA,
        top_head.cy() + WIRE / 2,
    );
    layout.add(Layer::Metal3, ns_track);
    terminals.push(Terminal {
        net: "ns".into(),
        rect: ns_track,
    });
    let last = heads[PTAT_SEGMENTS - 1].1;
    let ring_left = channel + RING / 2;
    layout.add(Layer::Metal1, Rect::new(channel, last.y0, last.x1, last.y1));
    let ring_bottom = ptat_bottom + RING / 2;
    let tie = ring_left + 2 * VIA;
    via1(&mut layout, tie, ring_bottom);
    via2(&mut layout, tie, ring_bottom);
    layout.add(Layer::Metal2, Rect::centred(tie, ring_bottom, PAD, PAD));
    let vss_track = Rect::new(0, ring_bottom - WIRE / 2, tie + VIA, ring_bottom + WIRE / 2);
    layout.add(Layer::Metal3, vss_track);
    terminals.push(Terminal {
        net: "vss".into(),
        rect: vss_track,
    });

    // the Miller capacitor: Metal5 plate on bottom, TopMetal1 on g
    let mim = Rect::new(
        channel + MIM_C.value,
        y - BLOCK_GAP - MILLER_SIDE,
        channel + MIM_C.value + MILLER_SIDE,
        y - BLOCK_GAP,
    );
    layout.add(Layer::Mim, mim);
    let plate = mim.grow(MIM_C.value);
    layout.add(Layer::Metal5, plate);
    let cut = TV1_A.value;
    let cuts = mim.grow(-(MIM_E.value + TV1_D.value));
    for cx in spread(cuts.x0, cuts.x1, cut, 2 * TV1_B.value) {
        for cy in spread(cuts.y0, cuts.y1, cut, 2 * TV1_B.value) {
            layout.add(Layer::Vmim, Rect::new(cx, cy, cx + cut, cy + cut));
        }
    }
    let bottom_x = riser_x("bottom")?;
    let tab = Rect::new(
        bottom_x - RISER_PITCH / 2,
        plate.y1 - 2 * RISER_PITCH,
        plate.x0,
        plate.y1,
    );
    layout.add(Layer::Metal5, tab);
    via(&mut layout, Layer::Via4, V4_A.value, bottom_x, tab.cy());
    terminals.push(Terminal {
        net: "bottom".into(),
        rect: Rect::centred(bottom_x, tab.cy(), WIRE, WIRE),
    });
    let top_plate = mim.grow(-MIM_E.value);
    layout.add(Layer::TopMetal1, top_plate);
    let g_x = riser_x("g")?;
    let bar_height = TM1_A.value.max(TV1_A.value + 2 * TV1_D.value) + 2 * GRID.value;
    let bar_y = plate.y0 - TM1_B.value - bar_height;
    let neck = Rect::new(
        top_plate.x0,
        bar_y,
        top_plate.x0 + TM1_A.value,
        top_plate.y0 + TM1_A.value,
    );
    layout.add(Layer::TopMetal1, neck);
    let bar = Rect::new(
        g_x - TV1_A.value / 2 - TV1_D.value,
        bar_y,
        neck.x1,
        bar_y + bar_height,
    );
    layout.add(Layer::TopMetal1, bar);
    via(&mut layout, Layer::TopVia1, TV1_A.value, g_x, bar.cy());
    layout.add(
        Layer::Metal5,
        Rect::centred(
            g_x,
            bar.cy(),
            TV1_A.value + 2 * TV1_C.value,
            TV1_A.value + 2 * TV1_C.value,
        ),
    );
    via(&mut layout, Layer::Via4, V4_A.value, g_x, bar.cy());
    terminals.push(Terminal {
        net: "g".into(),
        rect: Rect::centred(g_x, bar.cy(), WIRE, WIRE),
    });
    circuit.capacitors.push(Capacitor {
        name: "miller".into(),
        plus: "g".into(),
        minus: "bottom".into(),
        w: MILLER_SIDE,
        l: MILLER_SIDE,
    });

    // risers, with a Via3 on every Metal3 track of their net; the capacitor's ends already sit on Via4
    for net in RISERS {
        let x = riser_x(net)?;
        let own: Vec<&Terminal> = terminals.iter().filter(|t| t.net == net).collect();
        if own.len() < 2 {
            return Err(format!(
                "bias: {net} reaches {} block, no riser is needed",
                own.len()
            ));
        }
        let low = own.iter().map(|t| t.rect.cy()).min().unwrap_or(0);
        let high = own.iter().map(|t| t.rect.cy()).max().unwrap_or(0);
        layout.add(
            Layer::Metal4,
            Rect::new(x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2),
        );
        for t in &own {
            if t.rect.x0 > x - WIRE / 2 || t.rect.x1 < x + WIRE / 2 {
                return Err(format!(
                    "bias: the {net} riser misses a track at {}",
                    t.rect
                ));
            }
            if t.rect.height() == WIRE && t.rect.width() > WIRE {
                via(&mut layout, Layer::Via3, V3_A.value, x, t.rect.cy());
            }
        }
    }

    // ports on the first track of each net, inside the channel
    for port in PORTS {
        let track = terminals
            .iter()
            .find(|t| t.net == port && t.rect.width() > WIRE)
            .ok_or(format!("bias: port {port} has no metal to carry its label"))?;
        layout.label(
            Layer::Metal3,
            port,
            &Rect::new(0, track.rect.y0, RISER_PITCH / 2, track.rect.y1),
        );
    }

    circuit.validate()?;
    Ok(Cell {
        layout: layout.at_origin(),
        circuit,
    })
}
