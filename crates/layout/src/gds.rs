use std::path::Path;

use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits,
};

use crate::cell::Layout;
use crate::layers::{DRAWING, TEXT};

/// A library with one structure per layout, in database units of 1 nm.
pub fn library(name: &str, layouts: &[&Layout]) -> Result<GdsLibrary, String> {
    // fixed dates keep the files reproducible from one build to the next
    let epoch = NaiveDate::from_ymd_opt(2026, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .ok_or("bad epoch")?;
    let dates = GdsDateTimes {
        modified: epoch,
        accessed: epoch,
    };
    let mut lib = GdsLibrary::new(name);
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.dates = dates.clone();
    for layout in layouts {
        let mut structure = GdsStruct::new(layout.name.clone());
        structure.dates = dates.clone();
        for (layer, r) in &layout.shapes {
            let corners = [
                (r.x0, r.y0),
                (r.x1, r.y0),
                (r.x1, r.y1),
                (r.x0, r.y1),
                (r.x0, r.y0),
            ];
            let mut xy = Vec::with_capacity(5);
            for (x, y) in corners {
                xy.push(GdsPoint::new(coordinate(x)?, coordinate(y)?));
            }
            structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: layer.gds(),
                datatype: DRAWING,
                xy,
                ..Default::default()
            }));
        }
        for label in &layout.labels {
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: label.layer.gds(),
                texttype: TEXT,
                xy: GdsPoint::new(coordinate(label.x)?, coordinate(label.y)?),
                ..Default::default()
            }));
        }
        lib.structs.push(structure);
    }
    Ok(lib)
}

fn coordinate(value: i64) -> Result<i32, String> {
    i32::try_from(value).map_err(|_| format!("coordinate {value} nm does not fit a GDS record"))
}

pub fn write(path: &Path, layout: &Layout) -> Result<(), String> {
    let lib = library(&layout.name, &[layout])?;
    lib.save(path)
        .map_err(|e| format!("cannot write {}: {e:?}", path.display()))
}
