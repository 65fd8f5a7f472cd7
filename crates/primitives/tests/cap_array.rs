use layout::rules::*;
use layout::{Layer, Rect};
use primitives::cap_array::*;

const UNIT: i64 = 9075;

fn count(plates: &[Plate], group: Option<&str>) -> usize {
    plates
        .iter()
        .filter(|p| p.group.as_deref() == group)
        .count()
}

#[test]
fn both_capacitors_share_one_centroid_as_drawn() {
    let cell = cap_array("cap_array", UNIT, &[("c1", 16), ("c2", 16)]).unwrap();
    let plates = drawn_plates(&cell.layout).unwrap();
    assert_eq!(
        (count(&plates, Some("c1")), count(&plates, Some("c2"))),
        (16, 16)
    );
    let found = centroids(&plates, &["c1", "c2"]).unwrap();
    assert!(
        (found[0].0 - found[1].0).abs() <= 5.0 && (found[0].1 - found[1].1).abs() <= 5.0,
        "{found:?}"
    );
    check_common_centroid(&plates, &["c1", "c2"]).unwrap();
}

#[test]
fn a_moved_unit_is_detected() {
    let cell = cap_array("cap_array", UNIT, &[("c1", 16), ("c2", 16)]).unwrap();
    let mut plates = drawn_plates(&cell.layout).unwrap();
    let first = plates
        .iter()
        .position(|p| p.group.as_deref() == Some("c2"))
        .unwrap();
    plates[first].rect = plates[first].rect.shift(UNIT + GAP, 0);
    let error = check_common_centroid(&plates, &["c1", "c2"]).unwrap_err();
    assert!(error.contains("c2"), "{error}");

    // a column that loses its neck reaches no bus, and its plates count as dummies
    let mut open = cell.layout.clone();
    let neck = *open
        .on(Layer::TopMetal1)
        .find(|r| r.width() == NECK)
        .unwrap();
    open.shapes
        .retain(|(layer, r)| !(*layer == Layer::TopMetal1 && *r == neck));
    let plates = drawn_plates(&open).unwrap();
    assert_eq!(
        count(&plates, Some("c1")) + count(&plates, Some("c2")),
        32 - ROWS
    );

    // a plate with no TopMetal1 over its cuts is refused
    let mut bare = cell.layout.clone();
    let column = *bare
        .on(Layer::TopMetal1)
        .find(|r| r.height() > 3 * UNIT)
        .unwrap();
    bare.shapes
        .retain(|(layer, r)| !(*layer == Layer::TopMetal1 && *r == column));
    assert!(drawn_plates(&bare).unwrap_err().contains("no TopMetal1"));
}

#[test]
fn unequal_groups_count_right_in_both_orders() {
    for (groups, columns) in [
        ([("c1", 16), ("c2", 8)], (4, 2)),
        ([("c1", 8), ("c2", 16)], (2, 4)),
    ] {
        let cell = cap_array("probe", UNIT, &groups).unwrap();
        let units = |net: &str| {
            cell.circuit
                .capacitors
                .iter()
                .filter(|c| c.plus == net)
                .count()
        };
        assert_eq!(
            (units("c1"), units("c2")),
            (groups[0].1, groups[1].1),
            "{groups:?}"
        );
        // two side strips, and the strips above and below broken once per neck
        let dummies = units("vss");
        assert_eq!(dummies, columns.0 + columns.1 + 4, "{groups:?}");
        let plates = drawn_plates(&cell.layout).unwrap();
        assert_eq!(
            (
                count(&plates, Some("c1")),
                count(&plates, Some("c2")),
                count(&plates, None)
            ),
            (groups[0].1, groups[1].1, dummies)
        );
        check_common_centroid(&plates, &["c1", "c2"]).unwrap();
    }
}

#[test]
fn columns_are_mirror_symmetric() {
    for (groups, odd) in [
        (vec![("a", 16), ("b", 16)], None),
        (vec![("a", 16), ("b", 8)], None),
        (vec![("a", 12), ("b", 8)], Some(0)),
        (vec![("a", 8), ("b", 12)], Some(1)),
    ] {
        let order = column_order(&groups).unwrap();
        let reversed: Vec<usize> = order.iter().rev().copied().collect();
        assert_eq!(order, reversed, "{groups:?}");
        assert_eq!(order.len() % 2 == 1, odd.is_some());
        if let Some(group) = odd {
            assert_eq!(order[order.len() / 2], group);
        }
    }
    assert!(column_order(&[("a", 4), ("b", 4)])
        .unwrap_err()
        .contains("odd"));
    assert!(column_order(&[("a", 16), ("b", 6)])
        .unwrap_err()
        .contains("whole columns"));
    assert!(cap_array("probe", UNIT, &[("c1", 16)]).is_err());
}

#[test]
fn units_below_the_kit_minimum_are_refused() {
    let cases = [
        (MIM_A.value - GRID.value, "MIM.a"),
        (smallest_unit() - GRID.value, "smallest"),
        (UNIT + 2, "grid"),
        (75_005, "MIM.g"),
    ];
    for (unit, says) in cases {
        let error = check_unit(unit).expect_err(&format!("{unit} nm must be refused"));
        assert!(error.contains(says), "'{error}' does not name {says}");
        assert!(cap_array("probe", unit, &[("c1", 16), ("c2", 16)]).is_err());
    }
    assert!(
        smallest_unit() >= MIM_A.value && (smallest_unit() as i128).pow(2) >= MIM_F.value as i128
    );
    assert!(cap_array("probe", smallest_unit(), &[("c1", 16), ("c2", 16)]).is_ok());
    assert!(cap_array("probe", 75_000, &[("c1", 4), ("c2", 8)]).is_ok());
}

#[test]
fn plates_keep_the_mim_rules_on_their_own() {
    let cell = cap_array("cap_array", UNIT, &[("c1", 16), ("c2", 16)]).unwrap();
    let plates: Vec<Rect> = cell.layout.on(Layer::Mim).copied().collect();
    let bottom = cell.layout.bbox_of(Layer::Metal5).unwrap();
    for (i, a) in plates.iter().enumerate() {
        assert!(
            a.width() >= MIM_A.value && a.height() >= MIM_A.value,
            "MIM.a at {a}"
        );
        assert!(bottom.grow(-MIM_C.value).contains(a), "MIM.c at {a}");
        for b in &plates[i + 1..] {
            assert!(a.gap(b) >= MIM_B.value as f64, "MIM.b between {a} and {b}");
        }
        let cuts: Vec<&Rect> = cell
            .layout
            .on(Layer::Vmim)
            .filter(|c| a.contains(c))
            .collect();
        assert!(!cuts.is_empty(), "MIM.h at {a}");
        assert!(
            cuts.iter().all(|c| a.grow(-MIM_D.value).contains(c)),
            "MIM.d at {a}"
        );
    }
    for r in cell.layout.shapes.iter().map(|(_, r)| r) {
        assert!(r.on_grid(GRID.value), "{r} is off the grid");
    }
}
