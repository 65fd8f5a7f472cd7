use circuit::{Circuit, MosKind};
use layout::Layer;
use primitives::block::Block;
use primitives::cap_array::cap_array;
use primitives::devices::{hv_device, matched_pair, mirror};
use primitives::ladder::ladder_segment;
use primitives::tail_bank::{channel_plan, tail_bank};
pub use primitives::Cell;

pub mod array;
pub mod bias;
pub mod channel;
pub mod ota;
pub mod sizing;

use crate::channel::CAP_UNITS;
use crate::ota::ota;

/// Device sizes of the channel, in nm, and its counts of fingers and tail units.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Sizes {
    pub pair_w: i64,
    pub pair_l: i64,
    pub pair_fingers: u32,
    pub mirror_w: i64,
    pub mirror_l: i64,
    pub tail_w: i64,
    pub tail_l: i64,
    /// Tail units of gm1 and of gm4 each; gm2 and gm3 take ten times as many.
    pub tail_units: u32,
    pub cap_unit: i64,
    pub segment_w: i64,
    pub segment_l: i64,
    pub follower_w: i64,
    pub follower_l: i64,
}

impl Default for Sizes {
    fn default() -> Self {
        Sizes {
            pair_w: 16_000,
            pair_l: 1000,
            pair_fingers: 2,
            mirror_w: 4000,
            mirror_l: 2000,
            tail_w: 10000,
            tail_l: 4000,
            tail_units: 1,
            cap_unit: crate::channel::CAP_UNIT,
            segment_w: 800,
            segment_l: 77_000,
            follower_w: 8000,
            follower_l: 2000,
        }
    }
}

impl Sizes {
    /// The transconductor's PMOS load mirror, diode on x.
    pub fn load_mirror(&self, name: &str) -> Result<Block, String> {
        mirror(
            name,
            MosKind::HvPmos,
            self.mirror_w,
            self.mirror_l,
            &["x", "out"],
            "x",
            true,
        )
    }

    /// The transconductor's input pair and degeneration diodes.
    pub fn input_pair(&self, name: &str) -> Result<Block, String> {
        matched_pair(name, self.pair_w, self.pair_l, self.pair_fingers)
    }
}

pub const NAMES: [&str; 11] = [
    "hv_nmos",
    "hv_pmos",
    "mirror",
    "pair",
    "replica",
    "ota",
    "cap_array",
    "tail_bank",
    "ladder_segment",
    "channel",
    "bias",
];

pub fn build(name: &str, sizes: &Sizes) -> Result<Cell, String> {
    match name {
        "hv_nmos" => {
            let block = hv_device(
                name,
                MosKind::HvNmos,
                sizes.pair_w,
                sizes.pair_l,
                sizes.pair_fingers,
            )?;
            finish(name, block, &["d", "g", "s", "vss"])
        }
        "hv_pmos" => {
            let block = hv_device(name, MosKind::HvPmos, sizes.mirror_w, sizes.mirror_l, 1)?;
            finish(name, block, &["d", "g", "s", "vdd"])
        }
        "mirror" => {
            let block = sizes.load_mirror(name)?;
            finish(name, block, &["x", "out", "vdd"])
        }
        "pair" => {
            let block = sizes.input_pair(name)?;
            finish(name, block, &["inp", "inn", "x", "out", "tail", "vss"])
        }
        "replica" => {
            let block = mirror(
                name,
                MosKind::HvNmos,
                sizes.tail_w,
                sizes.tail_l,
                &["vf"],
                "vf",
                true,
            )?;
            finish(name, block, &["vf", "vss"])
        }
        "ota" => ota(sizes),
        "cap_array" => cap_array(
            name,
            sizes.cap_unit,
            &[("c1", CAP_UNITS), ("c2", CAP_UNITS)],
        ),
        "tail_bank" => tail_bank(
            name,
            sizes.tail_w,
            sizes.tail_l,
            &channel_plan(sizes.tail_units as usize)?,
        ),
        "ladder_segment" => ladder_segment(name, sizes.segment_w, sizes.segment_l),
        "channel" => crate::channel::channel_cell(sizes),
        "bias" => crate::bias::bias_cell(sizes),
        _ => Err(format!(
            "unknown cell '{name}'; the cells are {}",
            NAMES.join(", ")
        )),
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
            return Err(format!(
                "{name}: port {port} has no metal to carry its label"
            ));
        }
    }
    let circuit = Circuit {
        name: name.into(),
        ports: ports.iter().map(|p| p.to_string()).collect(),
        devices: block.devices,
        ..Default::default()
    };
    circuit.validate()?;
    Ok(Cell {
        layout: layout.at_origin(),
        circuit,
    })
}
