//! GDS writer (gds21): one structure per cell, 1 nm database unit.

use crate::geom::{CellLayout, METAL1_TEXT};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

fn cell_struct(c: &CellLayout) -> GdsStruct {
    let mut s = GdsStruct::new(c.name.clone());
    for sh in &c.shapes {
        let (layer, datatype) = sh.layer.gds();
        let r = sh.rect;
        let p = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype,
            xy: vec![
                p(r.x0, r.y0),
                p(r.x1, r.y0),
                p(r.x1, r.y1),
                p(r.x0, r.y1),
                p(r.x0, r.y0),
            ],
            ..Default::default()
        }));
    }
    for l in &c.labels {
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: l.text.clone(),
            layer: METAL1_TEXT.0,
            texttype: METAL1_TEXT.1,
            xy: GdsPoint::new(l.x as i32, l.y as i32),
            ..Default::default()
        }));
    }
    s
}

pub fn library(name: &str, cells: &[&CellLayout]) -> GdsLibrary {
    let mut lib = GdsLibrary::new(name);
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs = cells.iter().map(|c| cell_struct(c)).collect();
    lib
}

pub fn to_bytes(lib: &GdsLibrary) -> Result<Vec<u8>, String> {
    let mut buf = Vec::new();
    lib.write(&mut buf)
        .map_err(|e| format!("GDS write failed: {:?}", e))?;
    fix_dates(&mut buf);
    Ok(buf)
}

/// gds21 stamps BGNLIB / BGNSTR with the current time; a fixed date (2000-01-01 00:00:00)
/// makes the same cell give the same bytes, so sign-off and extraction caches keyed by the
/// GDS hash hold across regenerations.
fn fix_dates(buf: &mut [u8]) {
    const BGNLIB: u8 = 0x01;
    const BGNSTR: u8 = 0x05;
    const DATE: [i16; 6] = [2000, 1, 1, 0, 0, 0];
    let mut i = 0;
    while i + 4 <= buf.len() {
        let len = u16::from_be_bytes([buf[i], buf[i + 1]]) as usize;
        if len < 4 || i + len > buf.len() {
            break;
        }
        if (buf[i + 2] == BGNLIB || buf[i + 2] == BGNSTR) && len == 4 + 24 {
            for (k, v) in DATE.iter().chain(DATE.iter()).enumerate() {
                buf[i + 4 + 2 * k..i + 6 + 2 * k].copy_from_slice(&v.to_be_bytes());
            }
        }
        i += len;
    }
}
