use std::cmp::Reverse;
use std::collections::BTreeMap;

use layout::rules::{GAT_A3, GRID, HV_W_MIN};
use layout::{Layer, Rect};
use primitives::tail_bank::{
    channel_plan, check_centroids, plan, symmetric_plan, tail_bank, Slot, MATCHED,
};
use primitives::Cell;

/// The drawn gates row by row from the top, each as its channel and the drain net of its device (None for a dummy).
fn drawn_rows(cell: &Cell) -> Vec<Vec<(Option<String>, Rect)>> {
    let actives: Vec<Rect> = cell.layout.on(Layer::Activ).copied().collect();
    let mut gates: Vec<Rect> = cell.layout.on(Layer::GatPoly).copied().collect();
    gates.sort_by_key(|g| (Reverse(g.y1), g.x0));
    let mut rows: Vec<Vec<Rect>> = vec![];
    for gate in gates {
        match rows.last_mut() {
            Some(row) if row[0].y1 == gate.y1 => row.push(gate),
            _ => rows.push(vec![gate]),
        }
    }
    let mut drawn = vec![];
    for (row, gates) in rows.iter().enumerate() {
        let mut slots = vec![];
        for (column, gate) in gates.iter().enumerate() {
            let active = actives
                .iter()
                .find(|a| a.overlaps(gate))
                .unwrap_or_else(|| panic!("gate {gate} crosses no active"));
            let channel = Rect::new(gate.x0, active.y0, gate.x1, active.y1);
            let prefix = format!("tail_{row}_{column}_");
            let device = cell
                .circuit
                .devices
                .iter()
                .find(|d| d.name.starts_with(&prefix))
                .unwrap_or_else(|| panic!("no device {prefix}*"));
            let net = if device.is_shorted() {
                None
            } else {
                assert_eq!(
                    (device.gate.as_str(), device.source.as_str()),
                    ("vf", "vss"),
                    "{}",
                    device.name
                );
                Some(device.drain.clone())
            };
            slots.push((net, channel));
        }
        drawn.push(slots);
    }
    drawn
}

fn named(units: &[(String, Rect)]) -> Vec<(&str, Rect)> {
    units.iter().map(|(net, r)| (net.as_str(), *r)).collect()
}

fn count(nets: impl Iterator<Item = String>) -> BTreeMap<String, usize> {
    let mut counts = BTreeMap::new();
    for net in nets {
        *counts.entry(net).or_insert(0) += 1;
    }
    counts
}

#[test]
fn t2_and_t3_share_one_centroid_and_a_moved_unit_is_caught() {
    let cell = tail_bank("tail_bank", 4000, 4000, &channel_plan(1).unwrap()).unwrap();
    let mut units: Vec<(String, Rect)> = drawn_rows(&cell)
        .into_iter()
        .flatten()
        .filter_map(|(net, r)| Some((net?, r)))
        .collect();
    check_centroids(&named(&units), MATCHED).unwrap();

    let moved = units.iter_mut().find(|(n, _)| n == "t3").unwrap();
    moved.1 = moved.1.shift(GRID.value, 0);
    let error = check_centroids(&named(&units), MATCHED).unwrap_err();
    assert!(
        error.contains("t2 and t3") && error.contains("(-0.5, 0.0) nm"),
        "{error}"
    );
    assert!(
        check_centroids(&[], MATCHED).is_err(),
        "no units, no centroid"
    );

    // one quad left uncrossed
    let mut uncrossed = channel_plan(1).unwrap();
    uncrossed[1].swap(2, 3);
    let error = tail_bank("tail_bank", 4000, 4000, &uncrossed).unwrap_err();
    assert!(error.contains("centroids"), "{error}");
}

#[test]
fn unequal_end_groups_in_both_orders() {
    for (first, last) in [(1, 2), (2, 1)] {
        let rows = plan(5, first, last);
        let cell = tail_bank("tail_bank", 4000, 4000, &rows).unwrap();
        let expected = BTreeMap::from([
            ("t1".to_string(), first),
            ("t2".into(), 10),
            ("t3".into(), 10),
            ("t4".into(), last),
        ]);
        let dummies = rows.iter().flatten().filter(|s| **s == Slot::Dummy).count();

        let devices = &cell.circuit.devices;
        assert_eq!(
            count(
                devices
                    .iter()
                    .filter(|d| !d.is_shorted())
                    .map(|d| d.drain.clone())
            ),
            expected,
            "circuit of {first}, {last}"
        );
        assert_eq!(devices.iter().filter(|d| d.is_shorted()).count(), dummies);

        let drawn = drawn_rows(&cell);
        assert_eq!(
            drawn.iter().map(Vec::len).collect::<Vec<_>>(),
            rows.iter().map(Vec::len).collect::<Vec<_>>()
        );
        assert_eq!(
            count(drawn.iter().flatten().filter_map(|(net, _)| net.clone())),
            expected,
            "gates of {first}, {last}"
        );
        assert_eq!(
            drawn
                .iter()
                .flatten()
                .filter(|(net, _)| net.is_none())
                .count(),
            dummies
        );
        for row in &drawn {
            assert!(
                row[0].0.is_none() && row[row.len() - 1].0.is_none(),
                "a row of {first}, {last} does not end in dummies"
            );
        }
    }
}

#[test]
fn units_below_the_kit_minimum_are_refused() {
    for (w, l, says) in [
        (HV_W_MIN - GRID.value, 4000, "width"),
        (4000, GAT_A3.value - GRID.value, "Gat.a3"),
    ] {
        match tail_bank("tail_bank", w, l, &channel_plan(1).unwrap()) {
            Ok(_) => panic!("{w}/{l} nm was drawn"),
            Err(error) => assert!(error.contains(says), "'{error}' does not name {says}"),
        }
    }
    assert!(tail_bank(
        "tail_bank",
        HV_W_MIN,
        GAT_A3.value,
        &channel_plan(1).unwrap()
    )
    .is_ok());
}

#[test]
fn a_symmetric_bank_mirrors_every_tail_about_its_middle() {
    for units in [2, 4] {
        let rows = symmetric_plan(units).unwrap();
        for row in &rows {
            let mut mirrored = row.clone();
            mirrored.reverse();
            for (a, b) in row.iter().zip(&mirrored) {
                if matches!(a, Slot::Unit("t1" | "t4") | Slot::Dummy) {
                    assert_eq!(a, b, "{units} units: {row:?}");
                }
            }
        }
        let cell = tail_bank("tail_bank", 4000, 4000, &rows).unwrap();
        let drawn: Vec<(String, Rect)> = drawn_rows(&cell)
            .into_iter()
            .flatten()
            .filter_map(|(net, r)| Some((net?, r)))
            .collect();
        assert_eq!(
            count(drawn.iter().map(|(net, _)| net.clone())),
            BTreeMap::from([
                ("t1".to_string(), units),
                ("t2".into(), 10 * units),
                ("t3".into(), 10 * units),
                ("t4".into(), units),
            ]),
            "{units} units"
        );
        assert_eq!(
            rows.iter().flatten().filter(|s| **s == Slot::Dummy).count(),
            4,
            "a dummy at each end of both rows"
        );
    }
}

#[test]
fn at_two_units_every_drawn_tail_shares_the_axis_of_t2() {
    let cell = tail_bank("tail_bank", 4000, 4000, &symmetric_plan(2).unwrap()).unwrap();
    let drawn: Vec<(String, Rect)> = drawn_rows(&cell)
        .into_iter()
        .flatten()
        .filter_map(|(net, r)| Some((net?, r)))
        .collect();
    // doubled x centres summed per net, so the test stays in integers
    let axis = |net: &str| {
        let xs: Vec<i64> = drawn
            .iter()
            .filter(|(n, _)| n == net)
            .map(|(_, r)| r.x0 + r.x1)
            .collect();
        (xs.iter().sum::<i64>(), xs.len() as i64)
    };
    let (t2_sum, t2_count) = axis("t2");
    for net in ["t1", "t3", "t4"] {
        let (sum, count) = axis(net);
        assert_eq!(sum * t2_count, t2_sum * count, "{net} off the axis of t2");
    }
}

#[test]
fn odd_unit_counts_above_one_are_refused() {
    assert_eq!(channel_plan(1).unwrap(), plan(5, 1, 1));
    for units in [0, 3, 5] {
        let error = channel_plan(units).unwrap_err();
        assert!(error.contains("even count"), "{units}: {error}");
    }
}
