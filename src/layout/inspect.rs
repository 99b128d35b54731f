use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsStruct};

use super::{Rect, INSTANCE_NAME_ATTRIBUTE};
use crate::error::{Error, Result};
use crate::pdk::{self, Layer};

/// A transistor as the GDS draws it, found from poly over diffusion.
#[derive(Clone, Debug, PartialEq)]
pub struct LaidDevice {
    pub instance: String,
    pub model: String,
    pub w: f64,
    pub l: f64,
    pub fingers: u32,
}

pub(super) fn rectangles(structure: &GdsStruct, layer: Layer) -> Result<Vec<Rect>> {
    let mut rects = Vec::new();
    for element in &structure.elems {
        let GdsElement::GdsBoundary(boundary) = element else {
            continue;
        };
        if boundary.layer != layer.number || boundary.datatype != layer.datatype {
            continue;
        }
        let xs: Vec<i32> = boundary.xy.iter().map(|p| p.x).collect();
        let ys: Vec<i32> = boundary.xy.iter().map(|p| p.y).collect();
        let rect = Rect::new(
            *xs.iter().min().unwrap(),
            *ys.iter().min().unwrap(),
            *xs.iter().max().unwrap(),
            *ys.iter().max().unwrap(),
        );
        let on_edge = boundary
            .xy
            .iter()
            .all(|p| (p.x == rect.x0 || p.x == rect.x1) && (p.y == rect.y0 || p.y == rect.y1));
        if boundary.xy.len() != 5 || !on_edge {
            return Err(Error::Layout(format!(
                "{}: a shape on {}/{} is not a rectangle",
                structure.name, layer.number, layer.datatype
            )));
        }
        rects.push(rect);
    }
    Ok(rects)
}

/// The one transistor that a device cell draws, if it draws any.
pub(super) fn transistor(structure: &GdsStruct) -> Result<Option<(String, f64, f64, u32)>> {
    let diffusion = rectangles(structure, pdk::DIFF)?;
    let poly = rectangles(structure, pdk::POLY)?;
    let mut width = 0;
    let mut lengths = Vec::new();
    let mut gate_diffusion = Vec::new();
    for d in &diffusion {
        for p in &poly {
            let Some(gate) = d.intersection(p) else { continue };
            let (length, w) = if p.y0 < d.y0 && p.y1 > d.y1 {
                (gate.width(), gate.height())
            } else if p.x0 < d.x0 && p.x1 > d.x1 {
                (gate.height(), gate.width())
            } else {
                return Err(Error::Layout(format!("{}: poly ends on the diffusion", structure.name)));
            };
            width += w;
            lengths.push(length);
            gate_diffusion.push(*d);
        }
    }
    if lengths.is_empty() {
        return Ok(None);
    }
    if lengths.iter().any(|&l| l != lengths[0]) {
        return Err(Error::Layout(format!("{}: fingers of unequal length", structure.name)));
    }
    let covers = |layer: Layer| -> Result<bool> {
        let shapes = rectangles(structure, layer)?;
        Ok(gate_diffusion
            .iter()
            .all(|d| shapes.iter().any(|s| s.intersection(d) == Some(*d))))
    };
    let model = match (covers(pdk::NSDM)?, covers(pdk::PSDM)?, covers(pdk::NWELL)?) {
        (true, false, false) => "sky130_fd_pr__nfet_01v8",
        (false, true, true) => "sky130_fd_pr__pfet_01v8",
        _ => {
            return Err(Error::Layout(format!(
                "{}: transistor of no known kind",
                structure.name
            )))
        }
    };
    let um = pdk::DBU_PER_UM as f64;
    Ok(Some((
        model.into(),
        width as f64 / um,
        lengths[0] as f64 / um,
        lengths.len() as u32,
    )))
}

pub(super) fn load(path: &Path) -> Result<GdsLibrary> {
    GdsLibrary::load(path).map_err(|e| Error::io(path, format!("not a readable GDS: {e:?}")))
}

pub(super) fn find<'a>(library: &'a GdsLibrary, name: &str) -> Result<&'a GdsStruct> {
    library
        .structs
        .iter()
        .find(|s| s.name == name)
        .ok_or_else(|| Error::Layout(format!("no cell {name} in the GDS")))
}

/// A named reference of the top cell, moved but neither turned nor mirrored.
pub(super) struct Placed<'a> {
    pub instance: String,
    pub cell: &'a GdsStruct,
    pub x: i32,
    pub y: i32,
}

/// Every reference of the top cell, each with its instance name.
pub(super) fn placed<'a>(library: &'a GdsLibrary, top: &GdsStruct) -> Result<Vec<Placed<'a>>> {
    let mut placed = Vec::new();
    for element in &top.elems {
        let reference = match element {
            GdsElement::GdsStructRef(reference) => reference,
            GdsElement::GdsArrayRef(array) => {
                return Err(Error::Layout(format!(
                    "{}: an array of {} is not read",
                    top.name, array.name
                )))
            }
            _ => continue,
        };
        let instance = reference
            .properties
            .iter()
            .find(|p| p.attr == INSTANCE_NAME_ATTRIBUTE)
            .map(|p| p.value.clone())
            .ok_or_else(|| {
                Error::Layout(format!(
                    "{}: a reference to {} has no instance name",
                    top.name, reference.name
                ))
            })?;
        if reference.strans.is_some() {
            return Err(Error::Layout(format!(
                "{}: {instance} is turned or mirrored, which is not read",
                top.name
            )));
        }
        let cell = library
            .structs
            .iter()
            .find(|s| s.name == reference.name)
            .ok_or_else(|| {
                Error::Layout(format!(
                    "{}: {instance} places missing cell {}",
                    top.name, reference.name
                ))
            })?;
        placed.push(Placed {
            instance,
            cell,
            x: reference.xy.x,
            y: reference.xy.y,
        });
    }
    Ok(placed)
}

/// Every named device reference of the top cell, with its transistor read
/// from the geometry of the cell it places.
pub fn devices(path: &Path, top: &str) -> Result<Vec<LaidDevice>> {
    let library = load(path)?;
    let top_struct = find(&library, top)?;
    if transistor(top_struct)?.is_some() {
        return Err(Error::Layout(format!("{top}: a gate is drawn in the top cell itself")));
    }
    let mut devices = Vec::new();
    for placed in placed(&library, top_struct)? {
        let instance = placed.instance;
        let (model, w, l, fingers) = match transistor(placed.cell)? {
            Some(found) => found,
            None => {
                capacitor(placed.cell)?.ok_or_else(|| Error::Layout(format!("{top}: {instance} draws no device")))?
            }
        };
        devices.push(LaidDevice {
            instance,
            model,
            w,
            l,
            fingers,
        });
    }
    Ok(devices)
}

/// The one MIM capacitor that a device cell draws, if it draws any.
fn capacitor(structure: &GdsStruct) -> Result<Option<(String, f64, f64, u32)>> {
    let capm = rectangles(structure, pdk::CAPM)?;
    match capm.as_slice() {
        [] => Ok(None),
        [plate] => {
            let um = pdk::DBU_PER_UM as f64;
            Ok(Some((
                "sky130_fd_pr__cap_mim_m3_1".into(),
                plate.width() as f64 / um,
                plate.height() as f64 / um,
                1,
            )))
        }
        _ => Err(Error::Layout(format!("{}: more than one capm", structure.name))),
    }
}

/// Holds the devices that a netlist lists against those that its GDS draws:
/// the same instances, kinds and sizes, and beyond them only dummies.
/// Returns the number of dummies.
pub fn compare(listed: &[crate::netlist::ListedDevice], laid: &[LaidDevice]) -> Result<usize> {
    let close = |a: f64, b: f64| (a - b).abs() <= 1e-6 * a.abs().max(b.abs()).max(1.0);
    for device in listed {
        let name = &device.instance;
        let drawn = laid
            .iter()
            .find(|d| d.instance.eq_ignore_ascii_case(name))
            .ok_or_else(|| Error::Layout(format!("{name} is in the netlist but not in the GDS")))?;
        if drawn.model != device.model {
            return Err(Error::Layout(format!(
                "{name}: netlist {} against GDS {}",
                device.model, drawn.model
            )));
        }
        let parameter = |key: &str| {
            device
                .parameter(key)
                .ok_or_else(|| Error::Layout(format!("{name}: the netlist gives no {key}")))
        };
        if parameter("m")? != 1.0 {
            return Err(Error::Layout(format!(
                "{name}: a multiplier is not drawn as copies yet"
            )));
        }
        let mut sizes = vec![("w", drawn.w), ("l", drawn.l)];
        if drawn.model.contains("fet") {
            sizes.push(("nf", drawn.fingers as f64));
        }
        for (key, drawn_value) in sizes {
            let value = parameter(key)?;
            if !close(value, drawn_value) {
                return Err(Error::Layout(format!(
                    "{name}: {key} is {value} in the netlist and {drawn_value} in the GDS"
                )));
            }
        }
    }
    let mut dummies = 0;
    for drawn in laid {
        if !listed.iter().any(|d| d.instance.eq_ignore_ascii_case(&drawn.instance)) {
            if !drawn.instance.starts_with("dummy") {
                return Err(Error::Layout(format!(
                    "{} is in the GDS but not in the netlist",
                    drawn.instance
                )));
            }
            dummies += 1;
        }
    }
    Ok(dummies)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::ListedDevice;

    fn listed(name: &str, w: f64) -> ListedDevice {
        ListedDevice {
            instance: name.into(),
            model: "sky130_fd_pr__nfet_01v8".into(),
            parameters: vec![
                ("W".into(), w),
                ("L".into(), 1.0),
                ("nf".into(), 2.0),
                ("m".into(), 1.0),
            ],
        }
    }

    fn laid(name: &str, w: f64) -> LaidDevice {
        LaidDevice {
            instance: name.into(),
            model: "sky130_fd_pr__nfet_01v8".into(),
            w,
            l: 1.0,
            fingers: 2,
        }
    }

    #[test]
    fn equal_views_with_dummies_pass() {
        let count = compare(&[listed("a", 19.0)], &[laid("a", 19.0), laid("dummy_left", 19.0)]).unwrap();
        assert_eq!(count, 1);
    }

    #[test]
    fn width_off_in_either_view_fails() {
        assert!(compare(&[listed("a", 19.0)], &[laid("a", 19.02)]).is_err());
        assert!(compare(&[listed("a", 19.02)], &[laid("a", 19.0)]).is_err());
    }

    #[test]
    fn missing_or_extra_device_fails() {
        assert!(compare(&[listed("a", 19.0), listed("b", 19.0)], &[laid("a", 19.0)]).is_err());
        assert!(compare(&[listed("a", 19.0)], &[laid("a", 19.0), laid("b", 19.0)]).is_err());
    }

    #[test]
    fn other_kind_fails() {
        let mut pfet = laid("a", 19.0);
        pfet.model = "sky130_fd_pr__pfet_01v8".into();
        assert!(compare(&[listed("a", 19.0)], &[pfet]).is_err());
    }

    #[test]
    fn missing_gds_fails() {
        assert!(devices(Path::new("tests/cases/no_such.gds"), "cdn").is_err());
    }
}
