use circuit::Resistor;
use layout::rules::*;
use layout::{Layer, Layout, Rect};
use primitives::ladder::{
    check_body, folded_segment, ladder_segment, length_for, resistance, SHEET_TYPICAL,
};
use primitives::ring::{is_closed, RING};

fn intersect(a: &Rect, b: &Rect) -> Option<Rect> {
    let r = Rect {
        x0: a.x0.max(b.x0),
        y0: a.y0.max(b.y0),
        x1: a.x1.min(b.x1),
        y1: a.y1.min(b.y1),
    };
    (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
}

/// Pieces of one layer list cut by every box of another, as Magic's 'and' does.
fn and(pieces: Vec<Rect>, layout: &Layout, layer: Layer) -> Vec<Rect> {
    pieces
        .iter()
        .flat_map(|p| {
            layout
                .on(layer)
                .filter_map(|r| intersect(p, r))
                .collect::<Vec<_>>()
        })
        .collect()
}

/// The rppd body as Magic reads it: PolyRes or GatPoly, and EXTBlock, SalBlock and pSD.
fn magic_body(layout: &Layout) -> Vec<Rect> {
    let poly: Vec<Rect> = layout
        .on(Layer::PolyRes)
        .chain(layout.on(Layer::GatPoly))
        .copied()
        .collect();
    let mut pieces = and(
        and(and(poly, layout, Layer::ExtBlock), layout, Layer::SalBlock),
        layout,
        Layer::PSd,
    );
    pieces.sort_by_key(|r| (r.x0, r.y0, r.x1, r.y1));
    pieces.dedup();
    pieces
}

#[test]
fn the_body_is_exactly_w_by_l() {
    for (w, l) in [
        (800, 77_000),
        (RPPD_A.value, RPPD_E.value),
        (1000, 10_005),
        (2005, 3000),
    ] {
        let cell = ladder_segment("ladder_segment", w, l).unwrap();
        let body = magic_body(&cell.layout);
        assert_eq!(
            body.len(),
            1,
            "{w}/{l}: the body is in {} pieces",
            body.len()
        );
        assert_eq!(
            (body[0].width(), body[0].height()),
            (l, w),
            "{w}/{l}: body {}",
            body[0]
        );
        // heads under PolyRes would be no poly to Magic, and the body would lose its terminals
        let block = cell.layout.bbox_of(Layer::SalBlock).unwrap();
        assert!(
            cell.layout.on(Layer::PolyRes).all(|r| block.contains(r)),
            "{w}/{l}: PolyRes outside the SalBlock"
        );
    }
}

#[test]
fn head_contacts_lie_exactly_rppd_c_from_the_salblock() {
    let cell = ladder_segment("ladder_segment", 800, 77_000).unwrap();
    let block = *cell.layout.on(Layer::SalBlock).next().unwrap();
    let extblock = *cell.layout.on(Layer::ExtBlock).next().unwrap();
    let heads: Vec<&Rect> = cell
        .layout
        .on(Layer::Cont)
        .filter(|c| extblock.contains(c))
        .collect();
    assert_eq!(
        heads.len(),
        4,
        "two contacts across each head of a 0.8 um body"
    );
    for contact in heads {
        assert_eq!(contact.gap(&block), RPPD_C.value as f64, "{contact}");
    }
    for contact in cell
        .layout
        .on(Layer::Cont)
        .filter(|c| !extblock.contains(c))
    {
        assert!(contact.gap(&extblock) > 0.0, "{contact} straddles EXTBlock");
    }
}

#[test]
fn implants_and_tie_keep_their_distances() {
    let cell = ladder_segment("ladder_segment", 800, 77_000).unwrap();
    let poly = cell.layout.bbox_of(Layer::GatPoly).unwrap();
    let extblock = *cell.layout.on(Layer::ExtBlock).next().unwrap();
    assert!(extblock.grow(-RPPD_D.value).contains(&poly), "Rppd.d");
    let resistor_psd: Vec<&Rect> = cell
        .layout
        .on(Layer::PSd)
        .filter(|r| r.overlaps(&poly))
        .collect();
    assert_eq!(resistor_psd.len(), 1);
    assert!(
        resistor_psd[0].grow(-RPPD_B.value).contains(&poly),
        "Rppd.b"
    );
    for tie in cell.layout.on(Layer::PSd).filter(|r| !r.overlaps(&poly)) {
        assert!(tie.gap(&extblock) >= EXTB_C.value as f64, "EXTB.c at {tie}");
    }
    let inner = cell.layout.bbox_of(Layer::Activ).unwrap().grow(-RING);
    assert!(is_closed(&cell.layout, &inner).is_ok());
    assert!(inner.contains(&extblock.grow(EXTB_C.value)));
}

#[test]
fn layout_starts_at_the_origin_on_the_grid_with_labels_on_metal() {
    let cell = ladder_segment("ladder_segment", 800, 77_000).unwrap();
    let bbox = cell.layout.bbox().unwrap();
    assert_eq!((bbox.x0, bbox.y0), (0, 0));
    for (layer, r) in &cell.layout.shapes {
        assert!(
            r.on_grid(GRID.value),
            "{} {r} is off the grid",
            layer.name()
        );
    }
    for (port, layer) in [
        ("a", Layer::Metal2),
        ("b", Layer::Metal2),
        ("vss", Layer::Metal1),
    ] {
        let label = cell
            .layout
            .labels
            .iter()
            .find(|l| l.text == port)
            .unwrap_or_else(|| panic!("no label {port}"));
        assert_eq!(label.layer, layer, "{port}");
        assert!(
            cell.layout
                .on(layer)
                .any(|r| r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1),
            "{port} lies on no metal"
        );
    }
    let a = cell.layout.labels.iter().find(|l| l.text == "a").unwrap();
    let b = cell.layout.labels.iter().find(|l| l.text == "b").unwrap();
    assert!(a.x < b.x, "a sits at the left end");
}

#[test]
fn the_description_holds_one_rppd_on_a_b_and_vss() {
    let cell = ladder_segment("ladder_segment", 800, 77_000).unwrap();
    assert_eq!(cell.circuit.ports, ["a", "b", "vss"]);
    assert!(cell.circuit.devices.is_empty() && cell.circuit.capacitors.is_empty());
    assert_eq!(cell.circuit.resistors.len(), 1);
    let Resistor {
        a, b, body, w, l, ..
    } = &cell.circuit.resistors[0];
    assert_eq!(
        (a.as_str(), b.as_str(), body.as_str(), *w, *l),
        ("a", "b", "vss", 800, 77_000)
    );
    let netlist = circuit::writers::ngspice(&cell.circuit).unwrap();
    assert!(netlist.contains("a b vss rppd w=0.8u l=77u"), "{netlist}");
    let simulated = circuit::writers::read_back(&netlist).unwrap();
    assert_eq!(
        simulated,
        circuit::writers::read_back(&circuit::writers::lvs(&cell.circuit).unwrap()).unwrap()
    );
    assert_eq!(simulated.resistors.len(), 1);
    assert_eq!(
        (
            simulated.resistors[0].w,
            simulated.resistors[0].l,
            simulated.resistors[0].count
        ),
        (800, 77_000, 1)
    );
}

#[test]
fn bodies_below_the_minimum_are_refused() {
    let step = GRID.value;
    let cases = [
        (RPPD_A.value - step, RPPD_E.value, "Rppd.a"),
        (RPPD_A.value, RPPD_E.value - step, "Rppd.e"),
        (802, 77_000, "grid"),
    ];
    for (w, l, says) in cases {
        let error =
            ladder_segment("ladder_segment", w, l).expect_err(&format!("{w}/{l} must be refused"));
        assert!(error.contains(says), "'{error}' does not name {says}");
        assert!(check_body(w, l).is_err());
    }
    assert!(ladder_segment("ladder_segment", RPPD_A.value, RPPD_E.value).is_ok());
}

#[test]
fn hand_resistance_against_ngspice() {
    // res_typ, read from ngspice .op on one rppd
    for (w, l, simulated) in [(1000, 10_000, 2639.17), (1000, 20_000, 5208.34)] {
        let hand = resistance(w, l, SHEET_TYPICAL);
        assert!(
            (hand - simulated).abs() / simulated < 1e-3,
            "{w}/{l}: {hand:.1} ohm by hand, {simulated} ohm in ngspice"
        );
    }
    let segment = resistance(800, 77_000, SHEET_TYPICAL);
    assert!(
        (24_000.0..26_000.0).contains(&segment),
        "the default segment is {segment:.0} ohm"
    );
}

#[test]
fn head_pads_keep_their_minimum_area() {
    for (w, l) in [(800, 77_000), (RPPD_A.value, RPPD_E.value)] {
        let cell = ladder_segment("ladder_segment", w, l).unwrap();
        for (layer, rule) in [(Layer::Metal2, M2_D), (Layer::Metal1, M1_D)] {
            let pads: Vec<&Rect> = cell
                .layout
                .on(layer)
                .filter(|r| r.width() < 2 * RING && r.height() < 2 * RING)
                .collect();
            assert_eq!(pads.len(), 2, "{w}/{l}: {} pads", layer.name());
            assert!(
                pads.iter().all(|p| p.area() >= rule.value as i128),
                "{w}/{l}: {}",
                rule.name
            );
        }
    }
}

#[test]
fn a_folded_segment_chains_its_bodies_from_a_at_the_top_left_to_b_at_the_bottom_right() {
    let cell = folded_segment("folded", 800, 59_830, 3).unwrap();
    let mut bodies = magic_body(&cell.layout);
    assert_eq!(bodies.len(), 3, "{bodies:?}");
    bodies.sort_by_key(|r| -r.y0);
    for body in &bodies {
        assert_eq!((body.width(), body.height()), (59_830, 800), "{body}");
    }
    let label = |text: &str| cell.layout.labels.iter().find(|l| l.text == text).unwrap();
    let (a, b) = (label("a"), label("b"));
    assert!(a.x < bodies[0].x0 && a.y > bodies[0].y0 && a.y < bodies[0].y1);
    assert!(b.x > bodies[2].x1 && b.y > bodies[2].y0 && b.y < bodies[2].y1);

    // Metal2 over a and b alone, so that a tap can pass over the inner joins
    assert_eq!(cell.layout.on(Layer::Metal2).count(), 2);
    let chain: Vec<(&str, &str)> = cell
        .circuit
        .resistors
        .iter()
        .map(|r| (r.a.as_str(), r.b.as_str()))
        .collect();
    assert_eq!(chain, [("a", "fold1"), ("fold1", "fold2"), ("fold2", "b")]);
    let inner = cell.layout.bbox_of(Layer::Activ).unwrap().grow(-RING);
    assert!(is_closed(&cell.layout, &inner).is_ok());
}

#[test]
fn a_fold_of_one_body_is_the_plain_segment_and_an_even_fold_is_refused() {
    let plain = ladder_segment("s", 800, 77_000).unwrap();
    let folded = folded_segment("s", 800, 77_000, 1).unwrap();
    assert_eq!(plain.layout.shapes, folded.layout.shapes);
    assert_eq!(plain.circuit.resistors, folded.circuit.resistors);
    for bodies in [0, 2, 4] {
        let error = folded_segment("s", 800, 77_000, bodies).unwrap_err();
        assert!(error.contains("odd"), "{bodies}: {error}");
    }
}

#[test]
fn the_body_length_for_a_resistance_inverts_the_hand_resistance() {
    for (w, l) in [(800, 77_000), (800, 8_890), (1000, 10_000)] {
        let ohms = resistance(w, l, SHEET_TYPICAL);
        assert_eq!(length_for(w, ohms, SHEET_TYPICAL), Ok(l), "{w}/{l}");
    }
    // the heads alone carry 87.5 ohm on a 0.8 um body
    assert!(length_for(800, 80.0, SHEET_TYPICAL).is_err());
    assert!(length_for(800, f64::NAN, SHEET_TYPICAL).is_err());
}
