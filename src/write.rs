//! GDS through gds21.

use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem,
    GdsUnits,
};

use crate::geom::{Cell, Port, Rect, Shape};
use crate::tech::Layer;

fn fixed_dates() -> GdsDateTimes {
    // a fixed stamp keeps rebuilt files byte for byte equal
    let stamp = chrono::NaiveDate::from_ymd_opt(2026, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("valid date");
    GdsDateTimes {
        modified: stamp,
        accessed: stamp,
    }
}

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

/// The library of one cell: database unit 1 nm, user unit 1 um.
pub fn to_library(cell: &Cell) -> GdsLibrary {
    let mut top = GdsStruct::new(cell.name.clone());
    top.dates = fixed_dates();
    for s in &cell.shapes {
        top.elems.push(boundary(s.layer.gds(), &s.rect));
    }
    for p in &cell.ports {
        let (pin_layer, label) = match (p.layer.pin_gds(), p.layer.label_gds()) {
            (Some(pin), Some(label)) => (pin, label),
            _ => continue,
        };
        top.elems.push(boundary(pin_layer, &p.rect));
        let cx = ((p.rect.x0 + p.rect.x1) / 2) as i32;
        let cy = ((p.rect.y0 + p.rect.y1) / 2) as i32;
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: p.name.clone(),
            layer: label.0,
            texttype: label.1,
            xy: GdsPoint::new(cx, cy),
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new(cell.name.clone());
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(top);
    lib
}

pub fn gds_bytes(cell: &Cell) -> Result<Vec<u8>, String> {
    let mut bytes = Vec::new();
    to_library(cell)
        .write(&mut bytes)
        .map_err(|e| format!("gds: {e:?}"))?;
    Ok(bytes)
}

/// Shapes and ports read back from a GDS written by `to_library`.
pub fn read_cell(path: &Path) -> Result<Cell, String> {
    let lib = GdsLibrary::load(path).map_err(|e| format!("{}: {e:?}", path.display()))?;
    let top = lib
        .structs
        .first()
        .ok_or_else(|| format!("{}: no structure", path.display()))?;
    let mut cell = Cell::new(&top.name);
    let mut pins: Vec<(Layer, Rect)> = Vec::new();
    let mut labels: Vec<(Layer, String, i64, i64)> = Vec::new();
    for e in &top.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                let rect = Rect::new(
                    *xs.iter().min().unwrap_or(&0),
                    *ys.iter().min().unwrap_or(&0),
                    *xs.iter().max().unwrap_or(&0),
                    *ys.iter().max().unwrap_or(&0),
                );
                if let Some(layer) = Layer::from_gds(b.layer, b.datatype) {
                    cell.shapes.push(Shape { layer, rect });
                } else if let Some(layer) =
                    Layer::ALL.iter().copied().find(|l| l.pin_gds() == Some((b.layer, b.datatype)))
                {
                    pins.push((layer, rect));
                } else {
                    return Err(format!(
                        "{}: unknown layer {}/{}",
                        path.display(),
                        b.layer,
                        b.datatype
                    ));
                }
            }
            GdsElement::GdsTextElem(t) => {
                let layer = Layer::from_label_gds(t.layer, t.texttype).ok_or_else(|| {
                    format!(
                        "{}: label {} on unknown layer {}/{}",
                        path.display(),
                        t.string,
                        t.layer,
                        t.texttype
                    )
                })?;
                labels.push((layer, t.string.clone(), t.xy.x as i64, t.xy.y as i64));
            }
            _ => return Err(format!("{}: unexpected element", path.display())),
        }
    }
    for (layer, name, x, y) in labels {
        let rect = pins
            .iter()
            .find(|(l, r)| *l == layer && (r.x0 + r.x1) / 2 == x && (r.y0 + r.y1) / 2 == y)
            .map(|(_, r)| *r)
            .ok_or_else(|| format!("{}: label {name} has no pin", path.display()))?;
        cell.ports.push(Port { name, layer, rect });
    }
    Ok(cell)
}
