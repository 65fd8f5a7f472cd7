use circuit::MosKind;
use layout::rules::*;
use layout::{Layer, Rect};
use primitives::devices::{hv_device, matched_pair, mirror};
use primitives::ring::{is_closed, RING};
use primitives::row::{check_size, draw_row, spread, Finger, RowSpec};

fn spec(kind: MosKind, w: i64, l: i64, fingers: usize) -> RowSpec {
    RowSpec {
        kind,
        w,
        l,
        fingers: (0..fingers).map(|_| Finger::new("m", "g")).collect(),
        diffusions: (0..=fingers)
            .map(|i| if i % 2 == 0 { "s" } else { "d" }.to_string())
            .collect(),
        body: "b".into(),
    }
}

/// The rules that a drawn row must keep on its own, checked on its shapes.
fn assert_row_keeps_rules(kind: MosKind, w: i64, l: i64) {
    let row = draw_row(&spec(kind, w, l, 2)).unwrap_or_else(|e| panic!("{kind} {w}/{l}: {e}"));
    assert_eq!(row.active.height(), w);
    let gates: Vec<Rect> = row.layout.on(Layer::GatPoly).copied().collect();
    assert_eq!(gates.len(), 2);
    for gate in &gates {
        assert_eq!(gate.width(), l, "gate length");
        assert!(row.active.y0 - gate.y0 >= GAT_C.value, "Gat.c");
        assert!(
            gate.x0 - row.active.x0 >= ACT_C.value && row.active.x1 - gate.x1 >= ACT_C.value,
            "Act.c"
        );
    }
    for (_, r) in &row.layout.shapes {
        assert!(r.on_grid(GRID.value), "{r} is off the grid");
    }
    for metal in row.layout.on(Layer::Metal1) {
        assert!(
            metal.area() >= M1_D.value as i128,
            "M1.d at {metal} of {kind} {w}/{l}"
        );
        assert!(
            metal.width().max(metal.height()) >= V1_A.value + 2 * V1_C1.value,
            "room for a Via1 end cap at {metal}"
        );
    }
    for contact in row.layout.on(Layer::Cont) {
        assert_eq!(
            (contact.width(), contact.height()),
            (CNT_A.value, CNT_A.value),
            "Cnt.a"
        );
        if row.active.contains(contact) {
            assert!(
                row.active.grow(-CNT_C.value).contains(contact),
                "Cnt.c at {contact}"
            );
            for gate in &gates {
                assert!(
                    contact.gap(gate) >= CNT_F.value as f64,
                    "Cnt.f at {contact}"
                );
            }
        } else {
            let gate = gates
                .iter()
                .find(|g| g.contains(contact))
                .expect("a contact off the active lies on a gate");
            assert!(
                gate.grow(-CNT_D.value).contains(contact),
                "Cnt.d at {contact}"
            );
            assert!(
                contact.gap(&row.active) >= CNT_E.value as f64,
                "Cnt.e at {contact}"
            );
        }
    }
    let contacts: Vec<&Rect> = row.layout.on(Layer::Cont).collect();
    for (i, a) in contacts.iter().enumerate() {
        for b in &contacts[i + 1..] {
            assert!(a.gap(b) >= CNT_B.value as f64, "Cnt.b between {a} and {b}");
        }
    }
}

#[test]
fn devices_just_above_each_minimum_are_drawn_to_the_rules() {
    assert_row_keeps_rules(MosKind::HvNmos, HV_W_MIN, GAT_A3.value);
    assert_row_keeps_rules(
        MosKind::HvNmos,
        HV_W_MIN + GRID.value,
        GAT_A3.value + GRID.value,
    );
    assert_row_keeps_rules(MosKind::HvPmos, HV_W_MIN, GAT_A4.value);
    assert_row_keeps_rules(
        MosKind::HvPmos,
        HV_W_MIN + GRID.value,
        GAT_A4.value + GRID.value,
    );
    assert_row_keeps_rules(MosKind::HvNmos, 8000, 2000);
    assert_row_keeps_rules(MosKind::HvNmos, 8000, 1000);
    assert_row_keeps_rules(MosKind::HvPmos, HV_W_MAX, HV_L_MAX);
}

#[test]
fn devices_just_below_each_minimum_are_refused() {
    let cases = [
        (
            MosKind::HvNmos,
            HV_W_MIN - GRID.value,
            GAT_A3.value,
            "width",
        ),
        (
            MosKind::HvNmos,
            HV_W_MIN,
            GAT_A3.value - GRID.value,
            "Gat.a3",
        ),
        (
            MosKind::HvPmos,
            HV_W_MIN - GRID.value,
            GAT_A4.value,
            "width",
        ),
        (
            MosKind::HvPmos,
            HV_W_MIN,
            GAT_A4.value - GRID.value,
            "Gat.a4",
        ),
        (MosKind::HvNmos, HV_W_MAX + GRID.value, 1000, "width"),
        (MosKind::HvNmos, 1000, HV_L_MAX + GRID.value, "L"),
        (MosKind::HvNmos, 1002, 1000, "grid"),
    ];
    for (kind, w, l, says) in cases {
        let error = check_size(kind, w, l).expect_err(&format!("{kind} {w}/{l} must be refused"));
        assert!(error.contains(says), "'{error}' does not name {says}");
        assert!(draw_row(&spec(kind, w, l, 1)).is_err());
    }
    // a PMOS may be shorter than the NMOS minimum
    assert!(check_size(MosKind::HvPmos, 1000, GAT_A4.value).is_ok());
    assert!(check_size(MosKind::HvNmos, 1000, GAT_A4.value).is_err());
}

#[test]
fn contacts_fill_exactly_what_fits() {
    let pitch = CNT_A.value + CNT_B.value;
    assert_eq!(spread(0, CNT_A.value, CNT_A.value, CNT_B.value).len(), 1);
    assert_eq!(
        spread(0, CNT_A.value - 5, CNT_A.value, CNT_B.value).len(),
        0
    );
    assert_eq!(
        spread(0, pitch + CNT_A.value, CNT_A.value, CNT_B.value).len(),
        2
    );
    assert_eq!(
        spread(0, pitch + CNT_A.value - 5, CNT_A.value, CNT_B.value).len(),
        1
    );
}

#[test]
fn a_closed_ring_passes_and_a_ring_missing_a_side_fails() {
    let block = hv_device("probe", MosKind::HvNmos, 8000, 2000, 2).unwrap();
    assert!(is_closed(&block.layout, &block.ring.inner).is_ok());
    for (index, side) in block.ring.sides.iter().enumerate() {
        for layer in [Layer::Activ, Layer::Metal1] {
            let mut cut = block.layout.clone();
            cut.shapes.retain(|(l, r)| !(*l == layer && r == side));
            assert!(
                is_closed(&cut, &block.ring.inner).is_err(),
                "side {index} without {} passed",
                layer.name()
            );
        }
        let mut bare = block.layout.clone();
        bare.shapes
            .retain(|(l, r)| !(*l == Layer::Cont && side.contains(r)));
        assert!(
            is_closed(&bare, &block.ring.inner).is_err(),
            "side {index} without contacts passed"
        );
    }
}

#[test]
fn a_ring_with_too_few_contacts_fails() {
    let block = hv_device("probe", MosKind::HvNmos, 8000, 2000, 2).unwrap();
    let bottom = block.ring.bottom();
    let mut sparse = block.layout.clone();
    // keep the bottom side's contacts only near its two ends
    sparse.shapes.retain(|(l, r)| {
        !(*l == Layer::Cont
            && bottom.contains(r)
            && r.x0 > bottom.x0 + 1000
            && r.x1 < bottom.x1 - 1000)
    });
    let long = bottom.width() - 2000 > 2 * LU_D.value;
    assert_eq!(is_closed(&sparse, &block.ring.inner).is_err(), long);
    const { assert!(RING >= CNT_A.value + 2 * CNT_C.value) };
}

#[test]
fn finger_counts_of_the_pair() {
    for fingers in [2, 4] {
        let block = matched_pair("pair", 8000, 2000, fingers).unwrap();
        let named: Vec<_> = block.devices.iter().filter(|d| !d.is_shorted()).collect();
        assert_eq!(named.len(), 4);
        for d in named {
            assert_eq!((d.fingers, d.w), (fingers, 8000), "{}", d.name);
        }
        assert_eq!(block.devices.iter().filter(|d| d.is_shorted()).count(), 2);
    }
    for odd in [0, 1, 3] {
        assert!(
            matched_pair("pair", 8000, 2000, odd).is_err(),
            "{odd} fingers must be refused"
        );
    }
    assert!(
        matched_pair("pair", 8010, 2000, 4).is_err(),
        "8.01 um does not split into four fingers on the grid"
    );
}

#[test]
fn mirror_units_in_either_order() {
    for drains in [["x", "out"], ["out", "x"]] {
        let diode = drains[0] == "x";
        let block = mirror("m", MosKind::HvPmos, 3000, 3000, &drains, "x", diode).unwrap();
        assert_eq!(
            block.devices.iter().filter(|d| d.is_shorted()).count(),
            2,
            "{drains:?}: one dummy at each end"
        );
        let units: Vec<_> = block.devices.iter().filter(|d| !d.is_shorted()).collect();
        assert_eq!(units.len(), 2);
        assert!(units
            .iter()
            .all(|d| d.source == "vdd" && d.gate == "x" && d.body == "vdd"));
    }
    assert!(
        mirror("m", MosKind::HvPmos, 3000, 3000, &["out", "x"], "x", true).is_err(),
        "the diode unit must come first"
    );
    assert!(mirror(
        "m",
        MosKind::HvPmos,
        3000,
        3000,
        &["a", "b", "c"],
        "x",
        false
    )
    .is_err());
}

/// The ring's inner box is the larger of the oxide's keep-out and the track stack, on each side.
#[test]
fn every_block_is_closed_by_its_ring() {
    let blocks = [
        hv_device("n", MosKind::HvNmos, 8000, 2000, 2).unwrap(),
        hv_device("p", MosKind::HvPmos, 3000, 3000, 1).unwrap(),
        mirror("m", MosKind::HvPmos, 3000, 3000, &["x", "out"], "x", true).unwrap(),
        matched_pair("pair", 8000, 2000, 2).unwrap(),
    ];
    for block in &blocks {
        is_closed(&block.layout, &block.ring.inner).unwrap();
        let devices = block.layout.bbox_of(Layer::GatPoly).unwrap();
        assert!(block.ring.inner.contains(&devices));
        assert!(
            block.thick_oxide.contains(&devices.grow(TGO_C.value)),
            "TGO.c"
        );
        assert!(
            block
                .ring
                .inner
                .contains(&block.thick_oxide.grow(TGO_B.value)),
            "TGO.b"
        );
        for track in &block.tracks {
            assert!(
                block.ring.inner.y0 < track.rect.y0 && track.rect.y1 < block.ring.inner.y1,
                "track {} outside the ring",
                track.net
            );
        }
    }
}
