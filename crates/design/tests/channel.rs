use std::collections::BTreeMap;

use circuit::writers::{lvs, ngspice, read_back};
use circuit::{Capacitor, MosKind};
use design::channel::{channel, tail_bank_rows, Slot, CAP_UNIT, CAP_UNITS, PORTS, TANK};
use design::sizing::{cmim, CMIM_AREA, CMIM_FRINGE};
use design::Sizes;

#[test]
fn both_writers_give_the_same_channel() {
    let circuit = channel(&Sizes::default()).unwrap();
    let simulated = read_back(&ngspice(&circuit).unwrap()).unwrap();
    let compared = read_back(&lvs(&circuit).unwrap()).unwrap();
    assert_eq!(simulated, compared);
    assert_eq!(simulated.name, "channel");
    assert_eq!(simulated.ports, PORTS);
}

#[test]
fn each_transconductor_is_wired_as_the_topology_table() {
    let netlist = read_back(&ngspice(&channel(&Sizes::default()).unwrap()).unwrap()).unwrap();
    let has = |nets: [&str; 4], w: i64, l: i64| {
        netlist
            .devices
            .iter()
            .any(|d| d.nets == nets.map(String::from) && d.w == w && d.l == l)
    };
    // non-inverting input drives the diode side x, inverting input the output side
    let table = [
        ("1", "vin", "vcm", TANK),
        ("2", "vcm", "v2", TANK),
        ("3", TANK, "vcm", "v2"),
        ("4", "vcm", TANK, TANK),
    ];
    for (k, plus, minus, output) in table {
        let (x, sp, sn, tail) = (
            format!("x{k}"),
            format!("sp{k}"),
            format!("sn{k}"),
            format!("t{k}"),
        );
        assert!(
            has([&x, plus, &sp, "vss"], 16_000, 1000),
            "gm{k} non-inverting input"
        );
        assert!(
            has([output, minus, &sn, "vss"], 16_000, 1000),
            "gm{k} inverting input"
        );
        assert!(
            has([&sp, &sp, &tail, "vss"], 16_000, 1000)
                && has([&sn, &sn, &tail, "vss"], 16_000, 1000),
            "gm{k} diodes"
        );
        assert!(
            has([&x, &x, "vdd", "vdd"], 4000, 2000) && has([output, &x, "vdd", "vdd"], 4000, 2000),
            "gm{k} mirror"
        );
    }
}

#[test]
fn tails_are_ten_ten_one_one_units_on_vf() {
    let circuit = channel(&Sizes::default()).unwrap();
    let mut units = BTreeMap::new();
    for d in circuit.devices.iter().filter(|d| d.gate == "vf") {
        assert_eq!(
            (d.kind, d.w, d.l, d.source.as_str()),
            (MosKind::HvNmos, 10000, 4000, "vss"),
            "{}",
            d.name
        );
        *units.entry(d.drain.as_str()).or_insert(0) += 1;
    }
    assert_eq!(
        units,
        BTreeMap::from([("t1", 1), ("t2", 10), ("t3", 10), ("t4", 1)])
    );

    // every row of the bank ends in a dummy at both sides
    for row in tail_bank_rows(&Sizes::default()).unwrap() {
        assert_eq!(
            (row.first(), row.last()),
            (Some(&Slot::Dummy), Some(&Slot::Dummy))
        );
    }
    let dummies = circuit
        .devices
        .iter()
        .filter(|d| d.name.starts_with("tail_") && d.is_shorted())
        .count();
    let slots: usize = tail_bank_rows(&Sizes::default())
        .unwrap()
        .iter()
        .map(|row| row.iter().filter(|s| **s == Slot::Dummy).count())
        .sum();
    assert_eq!(dummies, slots);
}

#[test]
fn each_state_capacitor_is_two_picofarads_of_whole_units() {
    let circuit = channel(&Sizes::default()).unwrap();
    for top in [TANK, "v2"] {
        let units: Vec<&Capacitor> = circuit
            .capacitors
            .iter()
            .filter(|c| c.plus == top)
            .collect();
        assert_eq!(units.len(), CAP_UNITS, "{top}");
        assert!(units
            .iter()
            .all(|c| c.minus == "vss" && c.w == CAP_UNIT && c.l == CAP_UNIT));
        let total: f64 = units.iter().map(|c| cmim(c.w, c.l)).sum();
        // 16 (1.5 fF 9.075^2 + 40 aF 4 9.075) = 1999.77 fF
        assert!((total - 1999.77e-15).abs() < 0.01e-15, "{top}: {total:e}");
        assert!((total / 2e-12 - 1.0).abs() < 1e-3);
    }
}

/// The value of a `.param NAME = VALUE` line in one section of a kit file.
fn kit_value(file: &str, section: Option<&str>, key: &str) -> f64 {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
    let path = format!("{root}/ihp-sg13g2/libs.tech/ngspice/models/{file}");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
    let body = match section {
        Some(name) => {
            let start = text
                .find(&format!(".LIB {name}\n"))
                .unwrap_or_else(|| panic!("{path} has no section {name}"));
            let end = text[start..].find(".ENDL").unwrap() + start;
            &text[start..end]
        }
        None => &text,
    };
    let at = body.find(key).unwrap_or_else(|| panic!("{path}: no {key}"));
    let rest = body[at + key.len()..].trim_start_matches([' ', '=']);
    let number: String = rest
        .chars()
        .take_while(|c| c.is_ascii_digit() || matches!(c, '.' | 'E' | 'e' | '-' | '+'))
        .collect();
    number
        .parse()
        .unwrap_or_else(|_| panic!("{path}: cannot read {key} from '{rest:.20}'"))
}

#[test]
fn cmim_constants_are_the_kit_model() {
    assert_eq!(
        kit_value("cornerCAP.lib", Some("cap_typ"), "cap_carea"),
        CMIM_AREA
    );
    assert_eq!(kit_value("capacitors_mod.lib", None, "CJSW"), CMIM_FRINGE);
}

#[test]
fn garbled_capacitors_are_refused() {
    let good = channel(&Sizes::default()).unwrap();
    let mut empty = good.clone();
    empty.capacitors[3].w = 0;
    let mut repeated = good.clone();
    repeated.capacitors[1].name = repeated.capacitors[0].name.clone();
    let mut garbled = good.clone();
    garbled.capacitors[2].plus = "v 2".into();
    for (what, circuit) in [
        ("no width", empty),
        ("a repeated name", repeated),
        ("a garbled net", garbled),
    ] {
        assert!(ngspice(&circuit).is_err(), "ngspice took {what}");
        assert!(lvs(&circuit).is_err(), "lvs took {what}");
    }
    for text in [
        ".subckt a p m\nXc p m cap_cmim w=1u\n.ends\n",
        ".subckt a p m\nXc p m cap_cmim w=1u l=1u ng=2\n.ends\n",
        ".subckt a p m\nXc p m cap_cmim w=0u l=1u\n.ends\n",
        ".subckt a p m\nXc p m cap_cmim w=1u w=1u\n.ends\n",
    ] {
        assert!(read_back(text).is_err(), "read {text:?}");
    }
    let read =
        read_back(".subckt a p m\nXc1 p m cap_cmim w=2u l=3u\nXc2 p m cap_cmim w=2u l=3u\n.ends\n")
            .unwrap();
    assert_eq!(read.capacitors.len(), 1);
    assert_eq!(
        (
            read.capacitors[0].w,
            read.capacitors[0].l,
            read.capacitors[0].count
        ),
        (2000, 3000, 2)
    );
}

#[test]
fn straps_cross_the_whole_channel_at_fixed_heights() {
    let cell = design::channel::channel_cell(&Sizes::default()).unwrap();
    let bbox = cell.layout.bbox().unwrap();
    let full: Vec<layout::Rect> = cell
        .layout
        .on(layout::Layer::Metal3)
        .filter(|r| r.x0 == bbox.x0 && r.x1 == bbox.x1)
        .copied()
        .collect();
    for (index, net) in design::channel::LOW_STRAPS.iter().enumerate() {
        let y0 = bbox.y0 + (index as i64 + 1) * design::channel::STRAP_PITCH;
        let label = cell
            .layout
            .labels
            .iter()
            .find(|l| l.text == *net)
            .unwrap_or_else(|| panic!("no {net} label"));
        assert!(
            full.iter().any(|r| r.y0 == y0
                && r.height() == design::channel::STRAP
                && r.y0 <= label.y
                && label.y <= r.y1),
            "{net}"
        );
    }
    let vdd = cell.layout.labels.iter().find(|l| l.text == "vdd").unwrap();
    assert!(
        full.iter().any(|r| r.y0 <= vdd.y && vdd.y <= r.y1),
        "vdd strap"
    );
    for port in design::channel::PORTS {
        let labels: Vec<_> = cell
            .layout
            .labels
            .iter()
            .filter(|l| l.text == port)
            .collect();
        assert_eq!(labels.len(), 1, "{port}");
        assert_eq!(labels[0].layer, layout::Layer::Metal3, "{port}");
    }
}

#[test]
fn each_mirror_well_keeps_exactly_nw_f_from_its_pair_ring() {
    use layout::rules::NW_F;
    use layout::Layer;
    let cell = design::channel::channel_cell(&Sizes::default()).unwrap();
    let wells: Vec<layout::Rect> = cell.layout.on(Layer::NWell).copied().collect();
    let taps: Vec<layout::Rect> = cell
        .layout
        .on(Layer::Activ)
        .filter(|a| !wells.iter().any(|w| w.overlaps(a)))
        .copied()
        .collect();
    let mut nearest: Vec<f64> = vec![];
    for well in &wells {
        if let Some(gap) = taps.iter().map(|t| well.gap(t)).reduce(f64::min) {
            nearest.push(gap);
        }
    }
    let least = nearest.iter().copied().reduce(f64::min).unwrap();
    assert_eq!(least, NW_F.value as f64);
    // four mirrors, each above or below its own pair
    assert_eq!(
        nearest.iter().filter(|g| **g == NW_F.value as f64).count(),
        4
    );
}

#[test]
fn a_wider_bank_widens_the_channel_around_it() {
    let default = design::channel::channel_cell(&Sizes::default()).unwrap();
    let width = |cell: &design::Cell| cell.layout.bbox().unwrap().width();
    let cell = design::channel::channel_cell(&Sizes {
        tail_units: 2,
        ..Sizes::default()
    })
    .unwrap();
    assert!(width(&cell) > width(&default));
    let mut units = BTreeMap::new();
    for d in cell.circuit.devices.iter().filter(|d| d.gate == "vf") {
        *units.entry(d.drain.as_str()).or_insert(0) += 1;
    }
    assert_eq!(
        units,
        BTreeMap::from([("t1", 2), ("t2", 20), ("t3", 20), ("t4", 2)])
    );

    // 8/8 um units push gm3 past the bank's tracks
    let error = design::channel::channel_cell(&Sizes {
        tail_w: 8000,
        tail_l: 8000,
        ..Sizes::default()
    })
    .map(|_| ())
    .unwrap_err();
    assert!(error.contains("misses its track"), "{error}");
}

/// Listed miss misses:wide_tail_unit_narrow_pair. With 6/6 um tail units the 16/1 um pair is too narrow to
/// reach from the bank's t3 and t4 tracks to the follower's v1 column at the right edge, so the channel is
/// refused. The case stays strict: it fails once the generator draws the channel.
#[test]
fn a_bank_of_6_um_units_beside_the_narrow_pair() {
    let error = design::channel::channel_cell(&Sizes {
        tail_w: 6000,
        tail_l: 6000,
        ..Sizes::default()
    })
    .map(|_| ())
    .unwrap_err();
    assert!(error.contains("the v1 riser"), "{error}");
}
