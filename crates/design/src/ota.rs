use circuit::{Circuit, MosKind};
use layout::rules::NW_F;
use layout::{Layer, Layout, Rect};
use primitives::block::{Block, VIA, WIRE};
use primitives::devices::mirror;
use primitives::ring::RING;

use crate::{Cell, Sizes};

/// Centre of the spine in this column, counted leftward from the rings' left edge at x = 0.
pub fn spine_x(column: usize) -> i64 {
    -(column as i64 + 1) * 2 * WIRE - WIRE
}

/// A vertical Metal2 wire at x joining two Metal3 tracks that start right of it.
pub fn spine(layout: &mut Layout, x: i64, ends: [Rect; 2]) -> Rect {
    for track in &ends {
        layout.add(
            Layer::Metal3,
            Rect::new(x - WIRE / 2, track.y0, track.x0, track.y1),
        );
    }
    let (low, high) = (
        ends[0].cy().min(ends[1].cy()),
        ends[0].cy().max(ends[1].cy()),
    );
    layout.add(Layer::Via2, Rect::centred(x, low, VIA, VIA));
    layout.add(Layer::Via2, Rect::centred(x, high, VIA, VIA));
    let spine = Rect::new(x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2);
    layout.add(Layer::Metal2, spine);
    spine
}

/// The source-degenerated transconductor: PMOS mirror above the matched pair, tail unit below,
/// with the nets between blocks carried by Metal2 spines left of the rings.
pub fn ota(sizes: &Sizes) -> Result<Cell, String> {
    let mut load = sizes.load_mirror("load")?;
    let mut pair = sizes.input_pair("pair")?;
    let mut tail = mirror(
        "tail",
        MosKind::HvNmos,
        sizes.tail_w,
        sizes.tail_l,
        &["tail"],
        "vf",
        false,
    )?;

    // left edges of the rings on x = 0, one gap between blocks
    let gap = 4 * NW_F.value;
    tail.shift(-tail.ring.outer.x0, -tail.ring.outer.y0);
    pair.shift(
        -pair.ring.outer.x0,
        tail.ring.outer.y1 + gap - pair.ring.outer.y0,
    );
    load.shift(
        -load.ring.outer.x0,
        pair.ring.outer.y1 + gap - load.ring.outer.y0,
    );

    let mut layout = Layout::new("ota");
    for block in [&load, &pair, &tail] {
        layout.place(&block.layout, 0, 0);
    }
    layout.add(
        Layer::Metal1,
        Rect::new(
            0,
            tail.ring.outer.y1 - RING,
            RING,
            pair.ring.outer.y0 + RING,
        ),
    );

    // spines for the nets that pass between blocks
    let spines: [(&str, [&Block; 2]); 3] = [
        ("x", [&load, &pair]),
        ("out", [&load, &pair]),
        ("tail", [&pair, &tail]),
    ];
    let mut out_spine = None;
    for (column, (net, blocks)) in spines.iter().enumerate() {
        let ends: Vec<Rect> = blocks
            .iter()
            .map(|b| {
                b.track(net)
                    .map(|t| t.rect)
                    .ok_or(format!("ota: no {net} track"))
            })
            .collect::<Result<_, _>>()?;
        let spine = spine(&mut layout, spine_x(column), [ends[0], ends[1]]);
        if *net == "out" {
            out_spine = Some(spine);
        }
    }

    let label =
        |layout: &mut Layout, layer: Layer, net: &str, rect: Rect| layout.label(layer, net, &rect);
    label(
        &mut layout,
        Layer::Metal3,
        "inp",
        pair.track("inp").ok_or("ota: no inp track")?.rect,
    );
    label(
        &mut layout,
        Layer::Metal3,
        "inn",
        pair.track("inn").ok_or("ota: no inn track")?.rect,
    );
    label(
        &mut layout,
        Layer::Metal2,
        "out",
        out_spine.ok_or("ota: no out spine")?,
    );
    label(
        &mut layout,
        Layer::Metal3,
        "vf",
        tail.track("vf").ok_or("ota: no vf track")?.rect,
    );
    label(&mut layout, Layer::Metal1, "vdd", load.ring.left());
    label(&mut layout, Layer::Metal1, "vss", pair.ring.left());

    let mut devices = load.devices;
    devices.extend(pair.devices);
    devices.extend(tail.devices);
    let circuit = Circuit {
        name: "ota".into(),
        ports: ["inp", "inn", "out", "vf", "vdd", "vss"]
            .map(String::from)
            .to_vec(),
        devices,
        ..Default::default()
    };
    circuit.validate()?;
    Ok(Cell {
        layout: layout.at_origin(),
        circuit,
    })
}
