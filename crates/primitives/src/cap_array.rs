use circuit::{Capacitor, Circuit};
use layout::rules::*;
use layout::{Layer, Layout, Rect};

use crate::row::spread;
use crate::Cell;

/// Rows of units; every group fills whole columns.
pub const ROWS: usize = 4;
/// Space between unit plates.
pub const GAP: i64 = 2 * MIM_B.value;
/// Width of the dummy strips round the array.
pub const STRIP: i64 = MIM_A.value;
/// Inset of each column's TopMetal1 from the plate edges, which keeps MIM.e to the next column.
pub const INSET: i64 = MIM_E.value;
/// Width of the TopMetal1 neck that takes a column through the dummy strip to its bus.
pub const NECK: i64 = 2000;
pub const BUS: i64 = 2000;
/// Space between Vmim cuts.
pub const VIA_SPACE: i64 = 2 * TV1_B.value;

/// One plate of the array: its group (a port, or None for a dummy) and its MIM box.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Plate {
    pub group: Option<String>,
    pub rect: Rect,
}

/// Smallest unit side that holds a TopMetal1 column of TM1.a inside its MIM.e inset, and leaves room for a
/// dummy patch with one cut between the necks of two neighbouring columns.
pub fn smallest_unit() -> i64 {
    let column = TM1_A.value + 2 * INSET;
    let between_necks =
        NECK + 2 * TM1_B.value + TM1_A.value.max(TV1_A.value + 2 * TV1_D.value) - GAP;
    column.max(between_necks).max(MIM_A.value)
}

/// Checks a unit side against the kit before anything is drawn.
pub fn check_unit(unit: i64) -> Result<(), String> {
    let side = unit as f64 / 1e3;
    if unit % GRID.value != 0 {
        return Err(format!(
            "cap_cmim unit {side:.3} um is off the {} nm grid",
            GRID.value
        ));
    }
    if unit < MIM_A.value {
        return Err(format!(
            "cap_cmim unit {side:.3} um is below {} ({:.2} um)",
            MIM_A.name,
            MIM_A.value as f64 / 1e3
        ));
    }
    let area = unit as i128 * unit as i128;
    if area < MIM_F.value as i128 {
        return Err(format!(
            "cap_cmim unit {side:.3} um is below {} ({:.2} um2)",
            MIM_F.name,
            MIM_F.value as f64 / 1e6
        ));
    }
    if area > MIM_G.value as i128 {
        return Err(format!(
            "cap_cmim unit {side:.3} um is above {} ({:.0} um2)",
            MIM_G.name,
            MIM_G.value as f64 / 1e6
        ));
    }
    if unit < smallest_unit() {
        return Err(format!(
            "cap_cmim unit {side:.3} um leaves no room for its TopMetal1 column and the dummy cuts between necks ({}, {}, {}); the smallest is {:.3} um",
            TM1_A.name,
            TM1_B.name,
            MIM_E.name,
            smallest_unit() as f64 / 1e3
        ));
    }
    Ok(())
}

/// Columns of each group, mirror-symmetric about the middle, so that every group's centroid lies on it.
/// A group with an odd column count takes the middle column; at most one may have one.
pub fn column_order(groups: &[(&str, usize)]) -> Result<Vec<usize>, String> {
    let mut columns = vec![];
    for (name, units) in groups {
        if *units == 0 || units % ROWS != 0 {
            return Err(format!(
                "{name}: {units} units do not fill whole columns of {ROWS}"
            ));
        }
        columns.push(units / ROWS);
    }
    let odd: Vec<usize> = (0..groups.len()).filter(|&g| columns[g] % 2 == 1).collect();
    if odd.len() > 1 {
        let names: Vec<&str> = odd.iter().map(|&g| groups[g].0).collect();
        return Err(format!(
            "{} each have an odd column count, so they cannot share the middle column",
            names.join(" and ")
        ));
    }

    // left half, each group where it lags its share most
    let halves: Vec<usize> = columns.iter().map(|c| c / 2).collect();
    let total: usize = halves.iter().sum();
    let mut placed = vec![0; groups.len()];
    let mut left = vec![];
    for _ in 0..total {
        let next = (0..groups.len())
            .filter(|&g| placed[g] < halves[g])
            .min_by(|&a, &b| {
                (placed[a] * halves[b])
                    .cmp(&(placed[b] * halves[a]))
                    .then(a.cmp(&b))
            })
            .ok_or("no group left to place")?;
        placed[next] += 1;
        left.push(next);
    }
    let mut order = left.clone();
    order.extend(odd.first());
    order.extend(left.iter().rev());
    Ok(order)
}

/// Centroid of each group's plates, in nm, in the order of `groups`.
pub fn centroids(plates: &[Plate], groups: &[&str]) -> Result<Vec<(f64, f64)>, String> {
    groups
        .iter()
        .map(|group| {
            let group_plates: Vec<&Rect> = plates
                .iter()
                .filter(|p| p.group.as_deref() == Some(*group))
                .map(|p| &p.rect)
                .collect();
            if group_plates.is_empty() {
                return Err(format!("group {group} has no plate"));
            }
            let weight: f64 = group_plates.iter().map(|r| r.area() as f64).sum();
            let x = group_plates
                .iter()
                .map(|r| r.area() as f64 * (r.x0 + r.x1) as f64 / 2.0)
                .sum::<f64>()
                / weight;
            let y = group_plates
                .iter()
                .map(|r| r.area() as f64 * (r.y0 + r.y1) as f64 / 2.0)
                .sum::<f64>()
                / weight;
            Ok((x, y))
        })
        .collect()
}

/// Refuses plates whose groups do not share one centroid within a grid step.
pub fn check_common_centroid(plates: &[Plate], groups: &[&str]) -> Result<(), String> {
    let found = centroids(plates, groups)?;
    for (index, (x, y)) in found.iter().enumerate().skip(1) {
        let (dx, dy) = (x - found[0].0, y - found[0].1);
        if dx.abs() > GRID.value as f64 || dy.abs() > GRID.value as f64 {
            return Err(format!(
                "the centroid of {} lies {:.3} um, {:.3} um from that of {}",
                groups[index],
                dx / 1e3,
                dy / 1e3,
                groups[0]
            ));
        }
    }
    Ok(())
}

/// The plates of a drawn array, each named after the TopMetal1 label that its Vmim cuts reach,
/// or None where they reach no label (a dummy).
pub fn drawn_plates(layout: &Layout) -> Result<Vec<Plate>, String> {
    let metal: Vec<Rect> = layout.on(Layer::TopMetal1).copied().collect();
    let mut parent: Vec<usize> = (0..metal.len()).collect();
    fn root(parent: &mut [usize], mut i: usize) -> usize {
        while parent[i] != i {
            parent[i] = parent[parent[i]];
            i = parent[i];
        }
        i
    }
    for i in 0..metal.len() {
        for j in i + 1..metal.len() {
            if metal[i].touches(&metal[j]) {
                let (a, b) = (root(&mut parent, i), root(&mut parent, j));
                parent[a] = b;
            }
        }
    }
    let mut named = vec![];
    for label in layout.labels.iter().filter(|l| l.layer == Layer::TopMetal1) {
        let index = metal
            .iter()
            .position(|r| r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1)
            .ok_or_else(|| format!("label {} lies on no TopMetal1", label.text))?;
        named.push((root(&mut parent, index), label.text.clone()));
    }
    let mut plates = vec![];
    for plate in layout.on(Layer::Mim) {
        let cut = layout
            .on(Layer::Vmim)
            .find(|c| plate.contains(c))
            .ok_or_else(|| format!("the plate at {plate} has no Vmim cut"))?;
        let index = metal
            .iter()
            .position(|r| r.contains(cut))
            .ok_or_else(|| format!("the cut at {cut} has no TopMetal1 over it"))?;
        let component = root(&mut parent, index);
        let groups: Vec<&String> = named
            .iter()
            .filter(|(c, _)| *c == component)
            .map(|(_, text)| text)
            .collect();
        match groups[..] {
            [] => plates.push(Plate {
                group: None,
                rect: *plate,
            }),
            [one] => plates.push(Plate {
                group: Some(one.clone()),
                rect: *plate,
            }),
            _ => {
                return Err(format!(
                    "the plate at {plate} reaches {} labels",
                    groups.len()
                ))
            }
        }
    }
    Ok(plates)
}

/// The unit plates in rows and columns, lower left at the origin.
pub fn unit_plates(unit: i64, groups: &[(&str, usize)]) -> Result<Vec<Plate>, String> {
    check_unit(unit)?;
    let order = column_order(groups)?;
    let pitch = unit + GAP;
    let mut plates = vec![];
    for row in 0..ROWS as i64 {
        for (column, group) in order.iter().enumerate() {
            let (x, y) = (column as i64 * pitch, row * pitch);
            plates.push(Plate {
                group: Some(groups[*group].0.to_string()),
                rect: Rect::new(x, y, x + unit, y + unit),
            });
        }
    }
    Ok(plates)
}

fn vias(layout: &mut Layout, layer: Layer, area: &Rect) {
    let size = TV1_A.value;
    for x in spread(area.x0, area.x1, size, VIA_SPACE) {
        for y in spread(area.y0, area.y1, size, VIA_SPACE) {
            layout.add(layer, Rect::new(x, y, x + size, y + size));
        }
    }
}

/// Reach of a dummy strip's TopMetal1 from its inner edge: Vmim cuts in the strip, TopVia1 cuts beyond it.
const PATCH_REACH: i64 = STRIP + MIM_E.value + TV1_A.value + TV1_D.value;

/// A dummy strip: its MIM, a line of Vmim cuts under a TopMetal1 patch, and TopVia1 cuts from the patch down
/// to Metal5 on the side away from the units, so that its top plate sits on vss. The patch covers `span`
/// along the strip, and the cuts the part of it over the strip.
fn dummy_strip(
    layout: &mut Layout,
    strip: &Rect,
    span: (i64, i64),
    horizontal: bool,
    outward: bool,
) -> Result<(), String> {
    layout.add(Layer::Mim, *strip);
    let (a, b) = span;
    let (cuts, ties, patch) = if horizontal {
        let cuts = Rect::new(
            a.max(strip.x0) + TV1_D.value,
            strip.y0 + MIM_D.value,
            b.min(strip.x1) - TV1_D.value,
            strip.y1 - MIM_D.value,
        );
        let tie_y = if outward {
            strip.y1 + MIM_E.value
        } else {
            strip.y0 - MIM_E.value - TV1_A.value
        };
        let patch = if outward {
            Rect::new(
                a,
                strip.y0 + MIM_D.value - TV1_D.value,
                b,
                strip.y0 + PATCH_REACH,
            )
        } else {
            Rect::new(
                a,
                strip.y1 - PATCH_REACH,
                b,
                strip.y1 - MIM_D.value + TV1_D.value,
            )
        };
        (
            cuts,
            Rect::new(cuts.x0, tie_y, cuts.x1, tie_y + TV1_A.value),
            patch,
        )
    } else {
        let cuts = Rect::new(
            strip.x0 + MIM_D.value,
            a.max(strip.y0) + TV1_D.value,
            strip.x1 - MIM_D.value,
            b.min(strip.y1) - TV1_D.value,
        );
        let tie_x = if outward {
            strip.x1 + MIM_E.value
        } else {
            strip.x0 - MIM_E.value - TV1_A.value
        };
        let patch = if outward {
            Rect::new(
                strip.x0 + MIM_D.value - TV1_D.value,
                a,
                strip.x0 + PATCH_REACH,
                b,
            )
        } else {
            Rect::new(
                strip.x1 - PATCH_REACH,
                a,
                strip.x1 - MIM_D.value + TV1_D.value,
                b,
            )
        };
        (
            cuts,
            Rect::new(tie_x, cuts.y0, tie_x + TV1_A.value, cuts.y1),
            patch,
        )
    };
    if cuts.width() < TV1_A.value || cuts.height() < TV1_A.value {
        return Err(format!(
            "the dummy strip at {strip} is too short for a Vmim cut"
        ));
    }
    vias(layout, Layer::Vmim, &cuts);
    vias(layout, Layer::TopVia1, &ties);
    layout.add(Layer::TopMetal1, patch);
    Ok(())
}

/// cap_cmim units of `unit` nm square in groups of whole columns, mirror-symmetric so that all groups share
/// one centroid, on one Metal5 bottom plate (vss). Each column's top plates are joined by TopMetal1, which
/// runs through a gap in the dummy strip to its group's bus: the first group's above the array, the second's
/// below. Narrow dummy strips round the array have their top plates on vss.
pub fn cap_array(name: &str, unit: i64, groups: &[(&str, usize)]) -> Result<Cell, String> {
    if groups.len() != 2 {
        return Err(format!(
            "{name}: the array holds two groups, one bus above and one below, not {}",
            groups.len()
        ));
    }
    let plates = unit_plates(unit, groups)?;
    let names: Vec<&str> = groups.iter().map(|(g, _)| *g).collect();
    check_common_centroid(&plates, &names)?;

    let order = column_order(groups)?;
    let pitch = unit + GAP;
    let columns = order.len() as i64;
    let width = columns * pitch - GAP;
    let height = ROWS as i64 * pitch - GAP;
    let mut layout = Layout::new(name);
    let mut circuit = Circuit::new(name, &[groups[0].0, groups[1].0, "vss"]);

    // units
    for plate in &plates {
        layout.add(Layer::Mim, plate.rect);
        let cuts = plate.rect.grow(-(INSET + TV1_D.value));
        vias(&mut layout, Layer::Vmim, &cuts);
    }
    let mut counts = vec![0; groups.len()];
    for plate in &plates {
        let group = plate.group.as_deref().ok_or("a unit without a group")?;
        let index = names
            .iter()
            .position(|g| *g == group)
            .ok_or("a unit of no group")?;
        circuit.capacitors.push(Capacitor {
            name: format!("{group}_{}", counts[index]),
            plus: group.into(),
            minus: "vss".into(),
            w: unit,
            l: unit,
        });
        counts[index] += 1;
    }

    // dummy strips, broken above and below for the necks
    let low = -GAP - STRIP;
    let high = height + GAP;
    let (left_x, right_x) = (-GAP - STRIP, width + GAP);
    let mut dummies = vec![];
    for (x, outward) in [(left_x, false), (right_x, true)] {
        let strip = Rect::new(x, low + STRIP + MIM_B.value, x + STRIP, high - MIM_B.value);
        // the patch runs on to join the patches above and below
        dummy_strip(&mut layout, &strip, (low, high + STRIP), false, outward)?;
        dummies.push(strip);
    }
    let centre = |column: usize| column as i64 * pitch + unit / 2 / GRID.value * GRID.value;
    let clear = NECK / 2 + MIM_E.value;
    let mut buses = vec![];
    for (index, (y, outward)) in [(high, true), (low, false)].into_iter().enumerate() {
        let necks: Vec<i64> = order
            .iter()
            .enumerate()
            .filter(|(_, g)| **g == index)
            .map(|(c, _)| centre(c))
            .collect();
        let mut start = left_x;
        let mut pieces = vec![];
        for x in &necks {
            pieces.push((start, x - clear));
            start = x + clear;
        }
        pieces.push((start, right_x + STRIP));
        let keep = TM1_B.value - MIM_E.value;
        for (a, b) in pieces {
            let strip = Rect::new(a, y, b, y + STRIP);
            let from = if a == left_x {
                left_x - PATCH_REACH + STRIP
            } else {
                a + keep
            };
            let to = if b == right_x + STRIP {
                right_x + PATCH_REACH
            } else {
                b - keep
            };
            dummy_strip(&mut layout, &strip, (from, to), true, outward)?;
            dummies.push(strip);
        }

        // bus and necks
        let bus = if outward {
            let y0 = y + PATCH_REACH + TM1_B.value;
            Rect::new(left_x, y0, right_x + STRIP, y0 + BUS)
        } else {
            let y1 = y + STRIP - PATCH_REACH - TM1_B.value;
            Rect::new(left_x, y1 - BUS, right_x + STRIP, y1)
        };
        layout.add(Layer::TopMetal1, bus);
        for x in &necks {
            let (end, far) = if outward {
                (height - INSET, bus.y0)
            } else {
                (INSET, bus.y1)
            };
            layout.add(
                Layer::TopMetal1,
                Rect::new(x - NECK / 2, end.min(far), x + NECK / 2, end.max(far)),
            );
        }
        buses.push(bus);
    }
    for (column, _) in order.iter().enumerate() {
        let x = column as i64 * pitch;
        layout.add(
            Layer::TopMetal1,
            Rect::new(x + INSET, INSET, x + unit - INSET, height - INSET),
        );
    }
    for strip in dummies {
        let name = format!("dummy_{}", circuit.capacitors.len() - plates.len());
        circuit.capacitors.push(Capacitor {
            name,
            plus: "vss".into(),
            minus: "vss".into(),
            w: strip.width(),
            l: strip.height(),
        });
    }

    // bottom plate
    let mim = layout.bbox_of(Layer::Mim).ok_or("no MIM")?;
    let ties = layout.bbox_of(Layer::TopVia1).ok_or("no TopVia1")?;
    let plate = mim.grow(MIM_C.value).union(&ties.grow(TV1_C.value));
    layout.add(Layer::Metal5, plate);

    layout.label(Layer::TopMetal1, groups[0].0, &buses[0]);
    layout.label(Layer::TopMetal1, groups[1].0, &buses[1]);
    layout.label(Layer::Metal5, "vss", &plate);
    circuit.validate()?;

    // centroids from the drawn wiring
    let drawn = drawn_plates(&layout)?;
    for (group, units) in groups {
        let found = drawn
            .iter()
            .filter(|p| p.group.as_deref() == Some(*group))
            .count();
        if found != *units {
            return Err(format!("{name}: {found} plates reach {group}, not {units}"));
        }
    }
    check_common_centroid(&drawn, &names)?;
    Ok(Cell {
        layout: layout.at_origin(),
        circuit,
    })
}
