use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::cell::Layout;
use crate::geom::Rect;
use crate::layers::Layer;

fn micron(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(micron(r.x0), micron(r.y0)),
        LefPoint::new(micron(r.x1), micron(r.y1)),
    ))
}

fn geometries(layer: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.name().into(),
        geometries: rects.iter().map(rect).collect(),
        ..Default::default()
    }
}

/// The metal box under each port's label, in the order of the ports.
pub fn pin_shapes(layout: &Layout, ports: &[String]) -> Result<Vec<(String, Layer, Rect)>, String> {
    ports
        .iter()
        .map(|port| {
            let label = layout
                .labels
                .iter()
                .find(|l| &l.text == port)
                .ok_or_else(|| format!("{}: port {port} has no label", layout.name))?;
            let under = layout
                .on(label.layer)
                .find(|r| r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1)
                .ok_or_else(|| {
                    format!(
                        "{}: the label of {port} lies on no {}",
                        layout.name,
                        label.layer.name()
                    )
                })?;
            Ok((port.clone(), label.layer, *under))
        })
        .collect()
}

/// A CLASS BLOCK abstract: each port on the metal under its label, every other metal box as an obstruction.
/// The layout must have its lower left corner at the origin.
pub fn abstract_of(
    layout: &Layout,
    ports: &[String],
    supplies: &[&str],
    grounds: &[&str],
) -> Result<LefLibrary, String> {
    let bbox = layout
        .bbox()
        .ok_or_else(|| format!("{} is empty", layout.name))?;
    if (bbox.x0, bbox.y0) != (0, 0) {
        return Err(format!("{} does not start at the origin", layout.name));
    }
    let pins = pin_shapes(layout, ports)?;
    let mut lef_pins = vec![];
    for (name, layer, shape) in &pins {
        let use_ = if supplies.contains(&name.as_str()) {
            LefPinUse::Power
        } else if grounds.contains(&name.as_str()) {
            LefPinUse::Ground
        } else {
            LefPinUse::Signal
        };
        lef_pins.push(LefPin {
            name: name.clone(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(use_),
            ports: vec![LefPort {
                class: None,
                layers: vec![geometries(*layer, &[*shape])],
            }],
            ..Default::default()
        });
    }
    let mut obs = vec![];
    for layer in Layer::ALL.into_iter().filter(|l| l.is_metal()) {
        let rest: Vec<Rect> = layout
            .on(layer)
            .filter(|r| !pins.iter().any(|(_, l, p)| *l == layer && p == *r))
            .copied()
            .collect();
        if !rest.is_empty() {
            obs.push(geometries(layer, &rest));
        }
    }
    let mut cell = LefMacro::new(layout.name.clone());
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.origin = Some(LefPoint::new(micron(0), micron(0)));
    cell.size = Some((micron(bbox.x1), micron(bbox.y1)));
    cell.pins = lef_pins;
    cell.obs = obs;
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(cell);
    Ok(library)
}

/// The LEF text of a library of one macro. lef21 0.2 writes the macro's first line as `MACRO name ;`, which
/// the LEF reference does not allow and OpenROAD refuses, so that one line is mended after lef21 writes.
pub fn write(library: &LefLibrary) -> Result<String, String> {
    let [cell] = library.macros.as_slice() else {
        return Err(format!(
            "a LEF abstract holds one macro, not {}",
            library.macros.len()
        ));
    };
    let text = library
        .to_string()
        .map_err(|e| format!("{}: cannot write LEF: {e:?}", cell.name))?;
    mend_macro_line(&text, &cell.name)
}

fn mend_macro_line(text: &str, name: &str) -> Result<String, String> {
    let written = format!("MACRO {name} ; \n");
    let mut mended = 0;
    let mut out = String::with_capacity(text.len());
    for line in text.split_inclusive('\n') {
        if line == written {
            mended += 1;
            out.push_str(&format!("MACRO {name}\n"));
        } else {
            out.push_str(line);
        }
    }
    // a lef21 that writes the line right leaves nothing to mend, and this must then be taken out
    if mended != 1 {
        return Err(format!(
            "{name}: lef21 wrote {mended} lines `MACRO {name} ;` where exactly one was to be mended"
        ));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn probe() -> Layout {
        let mut layout = Layout::new("probe");
        let wire = Rect::new(0, 0, 2000, 300);
        layout.add(Layer::Metal3, wire);
        layout.add(Layer::Metal1, Rect::new(0, 500, 400, 2500));
        layout.add(Layer::Metal2, Rect::new(1000, 0, 1300, 2500));
        layout.label(Layer::Metal3, "a", &wire);
        layout.label(Layer::Metal1, "vss", &Rect::new(0, 500, 400, 2500));
        layout
    }

    #[test]
    fn pins_follow_the_port_order_and_the_rest_is_obstruction() {
        let ports = ["vss".to_string(), "a".to_string()];
        let text = write(&abstract_of(&probe(), &ports, &[], &["vss"]).unwrap()).unwrap();
        let vss = text.find("PIN vss").unwrap();
        let a = text.find("PIN a").unwrap();
        assert!(vss < a);
        assert!(text.contains("USE GROUND"));
        assert!(text.contains("SIZE 2.000 BY 2.500"));
        let obs = &text[text.find("OBS").unwrap()..];
        assert!(
            obs.contains("LAYER Metal2")
                && !obs.contains("LAYER Metal3")
                && !obs.contains("LAYER Metal1")
        );
    }

    #[test]
    fn a_port_without_metal_or_a_moved_layout_is_refused() {
        assert!(abstract_of(&probe(), &["b".to_string()], &[], &[]).is_err());
        let mut stray = probe();
        stray.labels[0].x = 5000;
        assert!(abstract_of(&stray, &["a".to_string()], &[], &[]).is_err());
        let mut moved = Layout::new("moved");
        moved.place(&probe(), 100, 0);
        assert!(abstract_of(&moved, &["a".to_string()], &[], &[]).is_err());
        assert!(abstract_of(&moved.at_origin(), &["a".to_string()], &[], &[]).is_ok());
    }

    #[test]
    fn only_the_macro_line_differs_from_lef21() {
        let library = abstract_of(&probe(), &["a".to_string()], &[], &[]).unwrap();
        let before = library.to_string().unwrap();
        let after = write(&library).unwrap();
        let before: Vec<&str> = before.lines().collect();
        let after: Vec<&str> = after.lines().collect();
        assert_eq!(before.len(), after.len());
        let changed: Vec<usize> = (0..before.len())
            .filter(|&i| before[i] != after[i])
            .collect();
        assert_eq!(changed, [1]);
        assert_eq!(before[1], "MACRO probe ; ");
        assert_eq!(after[1], "MACRO probe");
    }

    #[test]
    fn the_mend_changes_exactly_one_line_or_fails() {
        let once = "VERSION 5.8 ; \nMACRO probe ; \nEND probe \nEND LIBRARY \n";
        assert_eq!(
            mend_macro_line(once, "probe").unwrap(),
            "VERSION 5.8 ; \nMACRO probe\nEND probe \nEND LIBRARY \n"
        );

        // already right, twice, another name, indented, unspaced, empty
        for text in [
            "MACRO probe\nEND probe \n",
            "MACRO probe ; \nMACRO probe ; \n",
            "MACRO probes ; \nEND probes \n",
            "    MACRO probe ; \n",
            "MACRO probe ;\n",
            "",
        ] {
            assert!(mend_macro_line(text, "probe").is_err(), "{text:?}");
        }
        assert!(mend_macro_line("MACRO probes ; \n", "probes").is_ok());
    }

    #[test]
    fn a_library_of_other_than_one_macro_is_refused() {
        let mut library = abstract_of(&probe(), &["a".to_string()], &[], &[]).unwrap();
        let cell = library.macros[0].clone();
        library.macros.push(cell);
        assert!(write(&library).is_err());
        library.macros.clear();
        assert!(write(&library).is_err());
    }
}
