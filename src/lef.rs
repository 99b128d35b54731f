use std::collections::BTreeMap;

use lef21::{
    LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefUnits,
};

use crate::error::{Error, Result};
use crate::layout::{Library, Rect};
use crate::pdk::{self, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PortKind {
    Input,
    Output,
    Analog,
    Power,
    Ground,
}

/// The kind of a port of an analog cell: power, ground, or else analog.
pub fn analog_port(port: &str) -> PortKind {
    match port {
        "vdd" => PortKind::Power,
        "vss" => PortKind::Ground,
        _ => PortKind::Analog,
    }
}

fn decimal(nm: i32) -> LefDecimal {
    LefDecimal::new(nm as i64, 3).normalize()
}

fn rect_geometry(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

fn layer_geometries(layer: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: pdk::lef_name(layer).expect("routing layer").into(),
        geometries: rects.iter().map(rect_geometry).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

/// The abstract of a drawn cell whose origin is its lower left corner: every
/// pin shape of the top cell, and the rest of its routing metal as
/// obstruction (metal 2 to 4 shape by shape, lower layers as whole-cell blocks).
pub fn abstract_of(library: &Library, cell_name: &str, ports: &[(&str, PortKind)]) -> Result<LefLibrary> {
    let cell = library
        .cell(cell_name)
        .ok_or_else(|| Error::Layout(format!("no cell {cell_name}")))?;
    let size = library.bounding_box(cell_name)?;
    if size.x0 != 0 || size.y0 != 0 {
        return Err(Error::Layout(format!(
            "{cell_name}: the origin is not the lower left corner"
        )));
    }

    let mut lef_macro = LefMacro::new(cell_name);
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.foreign = Some(LefForeign {
        cell_name: cell_name.into(),
        pt: None,
        orient: Default::default(),
    });
    lef_macro.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    lef_macro.size = Some((decimal(size.x1), decimal(size.y1)));

    for (port, kind) in ports {
        let mut by_layer: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
        for pin in cell.pins.iter().filter(|p| p.net == *port) {
            by_layer.entry(pin.layer).or_default().push(pin.rect);
        }
        if by_layer.is_empty() {
            return Err(Error::Layout(format!("{cell_name}: port {port} has no pin shape")));
        }
        let (direction, use_) = match kind {
            PortKind::Input => (LefPinDirection::Input, LefPinUse::Signal),
            PortKind::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            PortKind::Analog => (LefPinDirection::Inout, LefPinUse::Analog),
            PortKind::Power => (LefPinDirection::Inout, LefPinUse::Power),
            PortKind::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        lef_macro.pins.push(LefPin {
            name: port.to_string(),
            ports: vec![LefPort {
                class: None,
                layers: by_layer
                    .iter()
                    .map(|(layer, rects)| layer_geometries(*layer, rects))
                    .collect(),
            }],
            direction: Some(direction),
            use_: Some(use_),
            shape: None,
            antenna_model: None,
            antenna_attrs: Vec::new(),
            taper_rule: Default::default(),
            net_expr: Default::default(),
            supply_sensitivity: Default::default(),
            ground_sensitivity: Default::default(),
            must_join: Default::default(),
            properties: Default::default(),
        });
    }
    for pin in &cell.pins {
        if !ports.iter().any(|(p, _)| *p == pin.net) {
            return Err(Error::Layout(format!("{cell_name}: pin {} is not a port", pin.net)));
        }
    }

    let flat = library.flatten(cell_name)?;
    let mut obstruction = Vec::new();
    for layer in [pdk::LI, pdk::MET1] {
        if flat.iter().any(|(l, _)| *l == layer) {
            obstruction.push(layer_geometries(layer, &[size]));
        }
    }
    for layer in [pdk::MET2, pdk::MET3, pdk::MET4] {
        let shapes: Vec<Rect> = flat
            .iter()
            .filter(|(l, rect)| *l == layer && !cell.pins.iter().any(|p| p.layer == layer && p.rect == *rect))
            .map(|(_, rect)| *rect)
            .collect();
        if !shapes.is_empty() {
            obstruction.push(layer_geometries(layer, &shapes));
        }
    }
    if flat.iter().any(|(l, _)| pdk::lef_name(*l).is_none() && l.number == 72) {
        return Err(Error::Layout(format!("{cell_name}: metal 5 has no abstract yet")));
    }
    lef_macro.obs = obstruction;

    let mut lef = LefLibrary::new();
    lef.version = Some(LefDecimal::new(58, 1));
    lef.bus_bit_chars = Some(('[', ']'));
    lef.divider_char = Some('/');
    lef.units = Some(LefUnits {
        database_microns: Some(LefDbuPerMicron::try_new(LefDecimal::from(pdk::DBU_PER_UM)).unwrap()),
        ..Default::default()
    });
    lef.macros.push(lef_macro);
    Ok(lef)
}
