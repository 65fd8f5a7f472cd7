use std::path::Path;

use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::assembly::{Assembly, Turn};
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

/// A library for an assembly: one structure for each sub-cell, named after the top cell and the sub-cell and
/// without the sub-cell's labels, and the top structure with its shapes, labels and references.
pub fn hierarchy(assembly: &Assembly) -> Result<GdsLibrary, String> {
    let top = &assembly.top.name;
    let subcells: Vec<Layout> = assembly
        .cells
        .iter()
        .map(|c| Layout {
            name: format!("{top}_{}", c.name),
            shapes: c.shapes.clone(),
            labels: vec![],
        })
        .collect();
    let mut layouts: Vec<&Layout> = subcells.iter().collect();
    layouts.push(&assembly.top);
    let mut lib = library(top, &layouts)?;
    let structure = lib.structs.last_mut().ok_or("no top structure")?;
    for placement in &assembly.placements {
        let cell = subcells
            .get(placement.cell)
            .ok_or_else(|| format!("{top}: a placement names a cell that is not there"))?;
        // a quarter clockwise is 270 degrees counter-clockwise in GDS
        let strans = match placement.turn {
            Turn::None => None,
            Turn::Clockwise => Some(GdsStrans {
                reflected: false,
                abs_mag: false,
                abs_angle: false,
                mag: None,
                angle: Some(270.0),
            }),
        };
        structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: cell.name.clone(),
            xy: GdsPoint::new(coordinate(placement.x)?, coordinate(placement.y)?),
            strans,
            ..Default::default()
        }));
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

/// The bytes of a library as a GDS file.
pub fn encode(library: &GdsLibrary) -> Result<Vec<u8>, String> {
    let mut bytes = vec![];
    library
        .write(&mut bytes)
        .map_err(|e| format!("{}: cannot encode GDS: {e:?}", library.name))?;
    Ok(bytes)
}
