//! GDS through gds21 and LEF through lef21.

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::cell::{Cell, PinUse};
use crate::geom::{Nm, Rect};
use crate::tech::{Layer, Purpose};

/// Fixed library dates, so one input always gives the same bytes.
fn fixed_dates() -> gds21::GdsDateTimes {
    let date = chrono::NaiveDate::from_ymd_opt(2026, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("fixed date");
    gds21::GdsDateTimes {
        modified: date,
        accessed: date,
    }
}

fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    let points = [
        (rect.x0, rect.y0),
        (rect.x1, rect.y0),
        (rect.x1, rect.y1),
        (rect.x0, rect.y1),
        (rect.x0, rect.y0),
    ];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: points.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
        ..Default::default()
    })
}

/// The cell as a one-cell GDS library in nanometre database units.
pub fn gds_library(cell: &Cell) -> GdsLibrary {
    let mut structure = GdsStruct::new(&cell.name);
    structure.dates = fixed_dates();
    for shape in &cell.shapes {
        structure.elems.push(boundary(shape.layer.gds(Purpose::Drawing), &shape.rect));
    }
    for pin in &cell.pins {
        structure.elems.push(boundary(pin.layer.gds(Purpose::Pin), &pin.rect));
    }
    for label in &cell.labels {
        let (layer, texttype) = label.layer.gds(Purpose::Label);
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(label.at.x as i32, label.at.y as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(&cell.name);
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library
}

pub fn gds_bytes(cell: &Cell) -> Result<Vec<u8>, String> {
    let mut bytes = Vec::new();
    gds_library(cell)
        .write(&mut bytes)
        .map_err(|e| format!("cannot encode GDS of {}: {e:?}", cell.name))?;
    Ok(bytes)
}

fn micron(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3).normalize()
}

fn lef_rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(micron(rect.x0), micron(rect.y0)),
        LefPoint::new(micron(rect.x1), micron(rect.y1)),
    ))
}

/// The cell's abstract: CLASS BLOCK, its pins, and every other metal shape as OBS.
pub fn lef_macro(cell: &Cell) -> LefMacro {
    let bbox = cell.bbox().unwrap_or_default();
    let mut pins: Vec<LefPin> = Vec::new();
    for pin in &cell.pins {
        let layer = pin.layer.lef_name().expect("pins are on routing layers");
        let geometry = LefLayerGeometries {
            layer_name: layer.to_string(),
            geometries: vec![lef_rect(&pin.rect)],
            ..Default::default()
        };
        match pins.iter_mut().find(|p| p.name == pin.name) {
            Some(existing) => existing.ports[0].layers.push(geometry),
            None => pins.push(LefPin {
                name: pin.name.clone(),
                direction: Some(LefPinDirection::Inout),
                use_: Some(match pin.use_ {
                    PinUse::Signal => LefPinUse::Signal,
                    PinUse::Power => LefPinUse::Power,
                    PinUse::Ground => LefPinUse::Ground,
                }),
                ports: vec![LefPort {
                    layers: vec![geometry],
                    ..Default::default()
                }],
                ..Default::default()
            }),
        }
    }

    let mut obs = Vec::new();
    for layer in [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4] {
        let mut pieces: Vec<Rect> = cell.shapes_on(layer).copied().collect();
        for pin in cell.pins.iter().filter(|p| p.layer == layer) {
            pieces = pieces.iter().flat_map(|r| r.subtract(&pin.rect)).collect();
        }
        pieces.sort();
        pieces.dedup();
        if !pieces.is_empty() {
            obs.push(LefLayerGeometries {
                layer_name: layer.lef_name().unwrap().to_string(),
                geometries: pieces.iter().map(lef_rect).collect(),
                ..Default::default()
            });
        }
    }

    LefMacro {
        name: cell.name.clone(),
        class: Some(LefMacroClass::Block { tp: None }),
        foreign: Some(lef21::LefForeign {
            cell_name: cell.name.clone(),
            pt: Some(LefPoint::new(micron(0), micron(0))),
            orient: Default::default(),
        }),
        origin: Some(LefPoint::new(micron(0), micron(0))),
        size: Some((micron(bbox.width()), micron(bbox.height()))),
        pins,
        obs,
        ..Default::default()
    }
}

/// LEF text of the cell, after a first line that names its generator and source.
pub fn lef_text(cell: &Cell, source: &str) -> Result<String, String> {
    let library = LefLibrary {
        macros: vec![lef_macro(cell)],
        version: Some(LefDecimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        ..Default::default()
    };
    let body = library
        .to_string()
        .map_err(|e| format!("cannot write LEF of {}: {e:?}", cell.name))?;
    Ok(format!("# {}: generated by hiltile build from {source}; do not edit\n{body}", cell.name))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> Cell {
        let mut cell = Cell::new("sample");
        cell.add(Layer::Met1, Rect::new(0, 0, 1000, 260));
        cell.add(Layer::Met2, Rect::new(0, 0, 260, 2000));
        cell.add_pin("a", Layer::Met2, Rect::new(0, 1500, 260, 2000), PinUse::Signal);
        cell
    }

    #[test]
    fn gds_round_trip_keeps_shapes_and_labels() {
        let bytes = gds_bytes(&sample()).unwrap();
        let library = GdsLibrary::from_bytes(bytes).unwrap();
        let elems = &library.structs[0].elems;
        let texts: Vec<_> = elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsTextElem(t) => Some((t.string.clone(), t.layer, t.texttype)),
                _ => None,
            })
            .collect();
        assert_eq!(texts, vec![("a".to_string(), 69, 5)]);
        assert_eq!(elems.len(), 3 + 1 + 1);
        assert_eq!(gds_bytes(&sample()).unwrap(), gds_bytes(&sample()).unwrap());
    }

    #[test]
    fn lef_pin_is_not_also_an_obstruction() {
        let text = lef_text(&sample(), "test").unwrap();
        assert!(text.starts_with("# sample: generated by hiltile"));
        assert!(text.contains("CLASS BLOCK"));
        assert!(text.contains("PIN a"));
        let obs = &text[text.find("OBS").unwrap()..];
        assert!(obs.contains("LAYER met1"));
        assert!(obs.contains("RECT 0 0 0.26 1.5"), "{obs}");
        assert!(!obs.contains("1.5 0.26 2"));
    }
}
