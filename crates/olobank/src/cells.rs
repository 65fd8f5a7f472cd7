use circuit::{Circuit, MosKind};
use layout::rules::NW_F;
use layout::{Layer, Layout, Rect};
use primitives::block::{Block, VIA, WIRE};
use primitives::cap_array::cap_array;
use primitives::cells::{hv_device, matched_pair, mirror};
use primitives::ladder::ladder_segment;
use primitives::ring::RING;
use primitives::tail_bank::{channel_plan, tail_bank};
pub use primitives::Cell;

use crate::channel::CAP_UNITS;

/// Device sizes of the transconductor, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Sizes {
    pub pair_w: i64,
    pub pair_l: i64,
    pub pair_fingers: u32,
    pub mirror_w: i64,
    pub mirror_l: i64,
    pub tail_w: i64,
    pub tail_l: i64,
    pub cap_unit: i64,
    pub segment_w: i64,
    pub segment_l: i64,
    pub follower_w: i64,
    pub follower_l: i64,
}

impl Default for Sizes {
    fn default() -> Self {
        Sizes { pair_w: 8000, pair_l: 2000, pair_fingers: 2, mirror_w: 3000, mirror_l: 3000, tail_w: 4000, tail_l: 4000, cap_unit: crate::channel::CAP_UNIT, segment_w: 800, segment_l: 77_000, follower_w: 8000, follower_l: 2000 }
    }
}

pub const NAMES: [&str; 10] = ["hv_nmos", "hv_pmos", "mirror", "pair", "replica", "ota", "cap_array", "tail_bank", "ladder_segment", "channel"];

pub fn build(name: &str, sizes: &Sizes) -> Result<Cell, String> {
    match name {
        "hv_nmos" => {
            let block = hv_device(name, MosKind::HvNmos, sizes.pair_w, sizes.pair_l, sizes.pair_fingers)?;
            finish(name, block, &["d", "g", "s", "vss"])
        }
        "hv_pmos" => {
            let block = hv_device(name, MosKind::HvPmos, sizes.mirror_w, sizes.mirror_l, 1)?;
            finish(name, block, &["d", "g", "s", "vdd"])
        }
        "mirror" => {
            let block = mirror(name, MosKind::HvPmos, sizes.mirror_w, sizes.mirror_l, &["x", "out"], "x", true)?;
            finish(name, block, &["x", "out", "vdd"])
        }
        "pair" => {
            let block = matched_pair(name, sizes.pair_w, sizes.pair_l, sizes.pair_fingers)?;
            finish(name, block, &["inp", "inn", "x", "out", "tail", "vss"])
        }
        "replica" => {
            let block = mirror(name, MosKind::HvNmos, sizes.tail_w, sizes.tail_l, &["vf"], "vf", true)?;
            finish(name, block, &["vf", "vss"])
        }
        "ota" => ota(sizes),
        "cap_array" => cap_array(name, sizes.cap_unit, &[("c1", CAP_UNITS), ("c2", CAP_UNITS)]),
        "tail_bank" => tail_bank(name, sizes.tail_w, sizes.tail_l, &channel_plan()),
        "ladder_segment" => ladder_segment(name, sizes.segment_w, sizes.segment_l),
        "channel" => crate::channel::channel_cell(sizes),
        _ => Err(format!("unknown cell '{name}'; the cells are {}", NAMES.join(", "))),
    }
}

/// Labels every port on a track or on the ring, and checks the description.
fn finish(name: &str, block: Block, ports: &[&str]) -> Result<Cell, String> {
    let mut layout = block.layout;
    layout.name = name.into();
    for port in ports {
        if let Some(track) = block.tracks.iter().find(|t| t.net == *port) {
            layout.label(Layer::Metal3, *port, &track.rect);
        } else if block.ring.net == *port {
            layout.label(Layer::Metal1, *port, &block.ring.left());
        } else {
            return Err(format!("{name}: port {port} has no metal to carry its label"));
        }
    }
    let circuit = Circuit { name: name.into(), ports: ports.iter().map(|p| p.to_string()).collect(), devices: block.devices, ..Default::default() };
    circuit.validate()?;
    Ok(Cell { layout: layout.at_origin(), circuit })
}

/// Centre of the spine in this column, counted leftward from the rings' left edge at x = 0.
pub fn spine_x(column: usize) -> i64 {
    -(column as i64 + 1) * 2 * WIRE - WIRE
}

/// A vertical Metal2 wire at x joining two Metal3 tracks that start right of it.
pub fn spine(layout: &mut Layout, x: i64, ends: [Rect; 2]) -> Rect {
    for track in &ends {
        layout.add(Layer::Metal3, Rect::new(x - WIRE / 2, track.y0, track.x0, track.y1));
    }
    let (low, high) = (ends[0].cy().min(ends[1].cy()), ends[0].cy().max(ends[1].cy()));
    layout.add(Layer::Via2, Rect::centred(x, low, VIA, VIA));
    layout.add(Layer::Via2, Rect::centred(x, high, VIA, VIA));
    let spine = Rect::new(x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2);
    layout.add(Layer::Metal2, spine);
    spine
}

/// The source-degenerated transconductor: PMOS mirror above the matched pair, tail unit below,
/// with the nets between blocks carried by Metal2 spines left of the rings.
pub fn ota(sizes: &Sizes) -> Result<Cell, String> {
    let mut load = mirror("load", MosKind::HvPmos, sizes.mirror_w, sizes.mirror_l, &["x", "out"], "x", true)?;
    let mut pair = matched_pair("pair", sizes.pair_w, sizes.pair_l, sizes.pair_fingers)?;
    let mut tail = mirror("tail", MosKind::HvNmos, sizes.tail_w, sizes.tail_l, &["tail"], "vf", false)?;

    // left edges of the rings on x = 0, one gap between blocks
    let gap = 4 * NW_F.value;
    tail.shift(-tail.ring.outer.x0, -tail.ring.outer.y0);
    pair.shift(-pair.ring.outer.x0, tail.ring.outer.y1 + gap - pair.ring.outer.y0);
    load.shift(-load.ring.outer.x0, pair.ring.outer.y1 + gap - load.ring.outer.y0);

    let mut layout = Layout::new("ota");
    for block in [&load, &pair, &tail] {
        layout.place(&block.layout, 0, 0);
    }
    layout.add(Layer::Metal1, Rect::new(0, tail.ring.outer.y1 - RING, RING, pair.ring.outer.y0 + RING));

    // spines for the nets that pass between blocks
    let spines: [(&str, [&Block; 2]); 3] = [("x", [&load, &pair]), ("out", [&load, &pair]), ("tail", [&pair, &tail])];
    let mut out_spine = None;
    for (column, (net, blocks)) in spines.iter().enumerate() {
        let ends: Vec<Rect> = blocks.iter().map(|b| b.track(net).map(|t| t.rect).ok_or(format!("ota: no {net} track"))).collect::<Result<_, _>>()?;
        let spine = spine(&mut layout, spine_x(column), [ends[0], ends[1]]);
        if *net == "out" {
            out_spine = Some(spine);
        }
    }

    let label = |layout: &mut Layout, layer: Layer, net: &str, rect: Rect| layout.label(layer, net, &rect);
    label(&mut layout, Layer::Metal3, "inp", pair.track("inp").ok_or("ota: no inp track")?.rect);
    label(&mut layout, Layer::Metal3, "inn", pair.track("inn").ok_or("ota: no inn track")?.rect);
    label(&mut layout, Layer::Metal2, "out", out_spine.ok_or("ota: no out spine")?);
    label(&mut layout, Layer::Metal3, "vf", tail.track("vf").ok_or("ota: no vf track")?.rect);
    label(&mut layout, Layer::Metal1, "vdd", load.ring.left());
    label(&mut layout, Layer::Metal1, "vss", pair.ring.left());

    let mut devices = load.devices;
    devices.extend(pair.devices);
    devices.extend(tail.devices);
    let circuit = Circuit { name: "ota".into(), ports: ["inp", "inn", "out", "vf", "vdd", "vss"].map(String::from).to_vec(), devices, ..Default::default() };
    circuit.validate()?;
    Ok(Cell { layout: layout.at_origin(), circuit })
}
