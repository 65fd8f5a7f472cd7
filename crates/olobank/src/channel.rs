use circuit::{Capacitor, Circuit, Device, MosKind};
use primitives::cells::{matched_pair, mirror};
use primitives::tail_bank::devices;
pub use primitives::tail_bank::{channel_plan, Slot, TAILS};

use crate::cells::Sizes;

pub const PORTS: [&str; 6] = ["vin", "out", "vcm", "vf", "vdd", "vss"];

/// The tank node v1. It is the channel's output port until the output follower is drawn.
pub const TANK: &str = "out";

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

/// Area and fringe capacitance of cap_cmim at the typical corner (cap_carea and CJSW of the kit's model).
pub const CMIM_AREA: f64 = 1.5e-15;
pub const CMIM_FRINGE: f64 = 40e-18;

/// Capacitance of one cap_cmim from the kit's model, in F.
pub fn cmim(w: i64, l: i64) -> f64 {
    let (w, l) = (w as f64 / 1e3, l as f64 / 1e3);
    CMIM_AREA * w * l + CMIM_FRINGE * 2.0 * (w + l)
}

/// The tail bank's two rows, as drawn by `tail_bank`.
pub fn tail_bank_rows() -> [Vec<Slot>; 2] {
    channel_plan()
}

/// Renames the nets of a block's devices and prefixes their names.
fn adopt(devices: Vec<Device>, prefix: &str, nets: &[(&str, &str)]) -> Vec<Device> {
    let map = |net: &str| nets.iter().find(|(from, _)| *from == net).map_or(net.to_string(), |(_, to)| to.to_string());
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

/// The gyrator bandpass channel: four transconductors without their own tails, the shared tail bank
/// on vf, and C1 and C2 as cap_cmim units.
pub fn channel(sizes: &Sizes) -> Result<Circuit, String> {
    let mut circuit = Circuit::new("channel", &PORTS);

    for (index, (name, plus, minus, output)) in TRANSCONDUCTORS.iter().enumerate() {
        let x = format!("x{}", index + 1);
        let sp = format!("sp{}", index + 1);
        let sn = format!("sn{}", index + 1);
        let load = mirror("load", MosKind::HvPmos, sizes.mirror_w, sizes.mirror_l, &["x", "out"], "x", true)?;
        let pair = matched_pair("pair", sizes.pair_w, sizes.pair_l, sizes.pair_fingers)?;
        let nets = [("x", x.as_str()), ("out", output), ("inp", plus), ("inn", minus), ("sp", &sp), ("sn", &sn), ("tail", TAILS[index])];
        circuit.devices.extend(adopt(load.devices, name, &nets));
        circuit.devices.extend(adopt(pair.devices, name, &nets));
    }

    circuit.devices.extend(devices(&tail_bank_rows(), sizes.tail_w, sizes.tail_l));

    primitives::cap_array::check_unit(sizes.cap_unit)?;
    for (capacitor, top) in [("c1", TANK), ("c2", "v2")] {
        for unit in 0..CAP_UNITS {
            circuit.capacitors.push(Capacitor { name: format!("{capacitor}_{unit}"), plus: top.into(), minus: "vss".into(), w: sizes.cap_unit, l: sizes.cap_unit });
        }
    }

    circuit.validate()?;
    Ok(circuit)
}
