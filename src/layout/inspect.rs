use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsStruct};

use super::{Rect, INSTANCE_NAME_ATTRIBUTE};
use crate::device::{Device, ResHighPo, ResXhighPo};
use crate::error::{Error, Result};
use crate::pdk::{self, Layer};

/// A device as the GDS draws it: a transistor found from poly over
/// diffusion, a MIM capacitor from its capm, or a poly resistor from its
/// POLYRES.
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

/// The cells that the top cell places, through every block that it
/// places, moved to the top cell's coordinates. A block is a placed cell
/// that places cells itself, and a device cell places none.
pub(super) struct Hierarchy<'a> {
    /// Device cells, each named by its path of instances, `block/device`.
    pub devices: Vec<Placed<'a>>,
    /// The top cell and every block, each named by its path.
    pub blocks: Vec<Placed<'a>>,
}

pub(super) fn placed<'a>(library: &'a GdsLibrary, top: &'a GdsStruct) -> Result<Hierarchy<'a>> {
    let mut hierarchy = Hierarchy {
        devices: Vec::new(),
        blocks: vec![Placed {
            instance: String::new(),
            cell: top,
            x: 0,
            y: 0,
        }],
    };
    walk(library, top, "", (0, 0), &mut hierarchy)?;
    Ok(hierarchy)
}

fn walk<'a>(
    library: &'a GdsLibrary,
    parent: &'a GdsStruct,
    path: &str,
    at: (i32, i32),
    hierarchy: &mut Hierarchy<'a>,
) -> Result<()> {
    for element in &parent.elems {
        let reference = match element {
            GdsElement::GdsStructRef(reference) => reference,
            GdsElement::GdsArrayRef(array) => {
                return Err(Error::Layout(format!(
                    "{}: an array of {} is not read",
                    parent.name, array.name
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
                    parent.name, reference.name
                ))
            })?;
        if reference.strans.is_some() {
            return Err(Error::Layout(format!(
                "{}: {instance} is turned or mirrored, which is not read",
                parent.name
            )));
        }
        let cell = library
            .structs
            .iter()
            .find(|s| s.name == reference.name)
            .ok_or_else(|| {
                Error::Layout(format!(
                    "{}: {instance} places missing cell {}",
                    parent.name, reference.name
                ))
            })?;
        let placed = Placed {
            instance: format!("{path}{instance}"),
            cell,
            x: at.0 + reference.xy.x,
            y: at.1 + reference.xy.y,
        };
        let is_block = cell
            .elems
            .iter()
            .any(|e| matches!(e, GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_)));
        if is_block {
            let path = format!("{}/", placed.instance);
            let at = (placed.x, placed.y);
            hierarchy.blocks.push(placed);
            walk(library, cell, &path, at, hierarchy)?;
        } else {
            hierarchy.devices.push(placed);
        }
    }
    Ok(())
}

/// The last name of a path of instances.
pub(super) fn leaf(instance: &str) -> &str {
    instance.rsplit('/').next().unwrap_or(instance)
}

/// Every named device that the top cell places, through its blocks, with
/// its transistor read from the geometry of the cell it places.
pub fn devices(path: &Path, top: &str) -> Result<Vec<LaidDevice>> {
    let library = load(path)?;
    let top_struct = find(&library, top)?;
    if transistor(top_struct)?.is_some() {
        return Err(Error::Layout(format!("{top}: a gate is drawn in the top cell itself")));
    }
    let mut devices = Vec::new();
    for placed in placed(&library, top_struct)?.devices {
        let instance = placed.instance;
        let found = match transistor(placed.cell)? {
            Some(found) => Some(found),
            None => match capacitor(placed.cell)? {
                Some(found) => Some(found),
                None => resistor(placed.cell)?,
            },
        };
        let (model, w, l, fingers) =
            found.ok_or_else(|| Error::Layout(format!("{top}: {instance} draws no device")))?;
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

/// The one poly resistor that a device cell draws, if it draws any. Its
/// body is the POLYRES, l runs along the poly through it, and the RPM or
/// URPM over it gives the kind.
fn resistor(structure: &GdsStruct) -> Result<Option<(String, f64, f64, u32)>> {
    let name = &structure.name;
    let body = match rectangles(structure, pdk::POLYRES)?.as_slice() {
        [] => return Ok(None),
        [body] => *body,
        _ => return Err(Error::Layout(format!("{name}: more than one POLYRES"))),
    };
    let covered = |layer: Layer| -> Result<bool> {
        Ok(rectangles(structure, layer)?
            .iter()
            .any(|s| s.intersection(&body) == Some(body)))
    };
    let high = match (covered(pdk::RPM)?, covered(pdk::URPM)?) {
        (true, false) => true,
        (false, true) => false,
        (false, false) => return Err(Error::Layout(format!("{name}: no RPM or URPM over the POLYRES"))),
        (true, true) => return Err(Error::Layout(format!("{name}: both RPM and URPM over the POLYRES"))),
    };
    let poly = rectangles(structure, pdk::POLY)?;
    let upright = poly
        .iter()
        .any(|p| p.x0 == body.x0 && p.x1 == body.x1 && p.y0 < body.y0 && p.y1 > body.y1);
    let across = poly
        .iter()
        .any(|p| p.y0 == body.y0 && p.y1 == body.y1 && p.x0 < body.x0 && p.x1 > body.x1);
    let (w, l) = match (upright, across) {
        (true, false) => (body.width(), body.height()),
        (false, true) => (body.height(), body.width()),
        _ => {
            return Err(Error::Layout(format!(
                "{name}: no poly of the POLYRES's width runs through it"
            )))
        }
    };
    let um = pdk::DBU_PER_UM as f64;
    let (w, l) = (w as f64 / um, l as f64 / um);
    let device = if high {
        ResHighPo::new(w, l, 1).map(Device::ResHighPo)
    } else {
        ResXhighPo::new(w, l, 1).map(Device::ResXhighPo)
    }
    .map_err(|e| Error::Layout(format!("{name}: {e}")))?;
    Ok(Some((device.model(), w, l, 1)))
}

/// The laid devices named `{instance}_unit{k}`, in order of k, which must
/// run from 0 without a gap.
fn units<'a>(instance: &str, laid: &'a [LaidDevice]) -> Result<Vec<&'a LaidDevice>> {
    let mut found: Vec<(usize, &LaidDevice)> = laid
        .iter()
        .filter_map(|d| match unit_of(&d.instance) {
            Some((device, k)) if device.eq_ignore_ascii_case(instance) => Some((k, d)),
            _ => None,
        })
        .collect();
    found.sort_by_key(|(k, _)| *k);
    for (expected, (k, _)) in found.iter().enumerate() {
        if *k < expected {
            return Err(Error::Layout(format!("{instance}: unit {k} is drawn twice")));
        }
        if *k > expected {
            return Err(Error::Layout(format!("{instance}: unit {expected} is not in the GDS")));
        }
    }
    Ok(found.into_iter().map(|(_, d)| d).collect())
}

/// The device and index of a unit's instance name `{device}_unit{k}`.
fn unit_of(instance: &str) -> Option<(&str, usize)> {
    let at = instance.to_ascii_lowercase().rfind("_unit")?;
    let index = &instance[at + "_unit".len()..];
    if index.is_empty() || !index.bytes().all(|b| b.is_ascii_digit()) {
        return None;
    }
    Some((&instance[..at], index.parse().ok()?))
}

/// Holds the devices that a netlist lists against those that its GDS draws:
/// the same instances, kinds and sizes, and beyond them only dummies.
/// A listed device may be drawn as units named `{instance}_unit{k}`, each
/// of its model and length, whose widths and fingers add up to its own. A
/// resistor's width is in its model, so only its length is compared.
/// Returns the number of dummies.
pub fn compare(listed: &[crate::netlist::ListedDevice], laid: &[LaidDevice]) -> Result<usize> {
    let close = |a: f64, b: f64| (a - b).abs() <= 1e-6 * a.abs().max(b.abs()).max(1.0);
    for device in listed {
        let name = &device.instance;
        let whole: Vec<&LaidDevice> = laid.iter().filter(|d| d.instance.eq_ignore_ascii_case(name)).collect();
        let units = units(name, laid)?;
        let drawn = match (whole.len(), units.len()) {
            (1, 0) => whole,
            (0, 0) => return Err(Error::Layout(format!("{name} is in the netlist but not in the GDS"))),
            (0, _) => units,
            _ => return Err(Error::Layout(format!("{name} is drawn more than once"))),
        };
        for part in &drawn {
            if part.model != device.model {
                return Err(Error::Layout(format!(
                    "{}: netlist {} against GDS {}",
                    part.instance, device.model, part.model
                )));
            }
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
        let resistor = device.model.contains("__res_");
        if resistor && drawn.len() > 1 {
            return Err(Error::Layout(format!("{name}: a resistor is not drawn as units")));
        }

        let length = parameter("l")?;
        for part in &drawn {
            if !close(length, part.l) {
                return Err(Error::Layout(format!(
                    "{}: l is {length} in the netlist and {} in the GDS",
                    part.instance, part.l
                )));
            }
        }
        let mut sums = Vec::new();
        if !resistor {
            sums.push(("w", drawn.iter().map(|d| d.w).sum::<f64>()));
        }
        if device.model.contains("fet") {
            sums.push(("nf", drawn.iter().map(|d| d.fingers as f64).sum()));
        }
        for (key, drawn_value) in sums {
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
        let is_listed = |instance: &str| listed.iter().any(|d| d.instance.eq_ignore_ascii_case(instance));
        let unit_of_listed = unit_of(&drawn.instance).is_some_and(|(device, _)| is_listed(device));
        if !is_listed(&drawn.instance) && !unit_of_listed {
            if !leaf(&drawn.instance).starts_with("dummy") {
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

    fn listed_resistor(name: &str, l: f64) -> ListedDevice {
        ListedDevice {
            instance: name.into(),
            model: "sky130_fd_pr__res_high_po_0p69".into(),
            parameters: vec![("L".into(), l), ("mult".into(), 1.0), ("m".into(), 1.0)],
        }
    }

    fn laid_resistor(name: &str, l: f64) -> LaidDevice {
        LaidDevice {
            instance: name.into(),
            model: "sky130_fd_pr__res_high_po_0p69".into(),
            w: 0.69,
            l,
            fingers: 1,
        }
    }

    fn unit(name: &str, w: f64, l: f64) -> LaidDevice {
        LaidDevice {
            instance: name.into(),
            model: "sky130_fd_pr__nfet_01v8".into(),
            w,
            l,
            fingers: 1,
        }
    }

    #[test]
    fn resistor_compares_length_alone() {
        let count = compare(&[listed_resistor("r1", 4.785)], &[laid_resistor("r1", 4.785)]).unwrap();
        assert_eq!(count, 0);
        assert!(compare(&[listed_resistor("r1", 4.785)], &[laid_resistor("r1", 4.79)]).is_err());
        assert!(compare(&[listed_resistor("r1", 4.79)], &[laid_resistor("r1", 4.785)]).is_err());
    }

    #[test]
    fn units_stand_for_their_device() {
        let laid = [
            unit("a_unit0", 9.5, 1.0),
            unit("a_unit1", 9.5, 1.0),
            laid("dummy_left", 9.5),
        ];
        assert_eq!(compare(&[listed("a", 19.0)], &laid).unwrap(), 1);
    }

    #[test]
    fn unit_of_wrong_length_fails() {
        let laid = [unit("a_unit0", 9.5, 1.0), unit("a_unit1", 9.5, 1.005)];
        let error = compare(&[listed("a", 19.0)], &laid).unwrap_err().to_string();
        assert!(error.contains("a_unit1: l is 1"), "{error}");
    }

    #[test]
    fn missing_unit_fails() {
        let error = compare(&[listed("a", 19.0)], &[unit("a_unit0", 9.5, 1.0)])
            .unwrap_err()
            .to_string();
        assert!(error.contains("w is 19 in the netlist and 9.5"), "{error}");
        let gap = [unit("a_unit0", 9.5, 1.0), unit("a_unit2", 9.5, 1.0)];
        assert!(compare(&[listed("a", 19.0)], &gap).is_err());
    }

    #[test]
    fn unit_of_no_listed_device_fails() {
        let laid = [laid("a", 19.0), unit("b_unit0", 9.5, 1.0)];
        assert!(compare(&[listed("a", 19.0)], &laid).is_err());
    }

    #[test]
    fn device_drawn_whole_and_as_units_fails() {
        let laid = [laid("a", 19.0), unit("a_unit0", 9.5, 1.0), unit("a_unit1", 9.5, 1.0)];
        assert!(compare(&[listed("a", 19.0)], &laid).is_err());
    }

    /// Writes `cell` placed once as `r1` in a top cell and reads it back.
    fn read_back(cell: crate::layout::Cell, name: &str) -> Result<Vec<LaidDevice>> {
        let mut top = crate::layout::Cell::new("top");
        top.placements.push(crate::layout::Placement {
            cell: cell.name.clone(),
            instance: "r1".into(),
            x: 1000,
            y: 2000,
        });
        let library = crate::layout::Library { cells: vec![cell, top] };
        let path = std::env::temp_dir().join(format!("captune_inspect_{name}_{}.gds", std::process::id()));
        library.to_gds().save(&path).unwrap();
        let devices = devices(&path, "top");
        let _ = std::fs::remove_file(&path);
        devices
    }

    fn bare_resistor(markers: &[Layer]) -> crate::layout::Cell {
        let mut cell = crate::layout::Cell::new("bare");
        cell.add(pdk::POLY, Rect::new(0, -2080, 350, 12080));
        cell.add(pdk::POLYRES, Rect::new(0, 0, 350, 10000));
        for &marker in markers {
            cell.add(marker, Rect::new(-460, -2280, 810, 12280));
        }
        cell
    }

    #[test]
    fn drawn_resistor_reads_back() {
        let device = Device::ResHighPo(ResHighPo::new(0.69, 4.785, 1).unwrap());
        let (cell, _) = crate::layout::resistor::draw_segment("res", &device).unwrap();
        let devices = read_back(cell, "drawn").unwrap();
        let expected = LaidDevice {
            instance: "r1".into(),
            model: "sky130_fd_pr__res_high_po_0p69".into(),
            w: 0.69,
            l: 4.785,
            fingers: 1,
        };
        assert_eq!(devices, vec![expected]);
        let xhigh = read_back(bare_resistor(&[pdk::URPM]), "xhigh").unwrap();
        assert_eq!(xhigh[0].model, "sky130_fd_pr__res_xhigh_po_0p35");
        assert_eq!((xhigh[0].w, xhigh[0].l), (0.35, 10.0));
    }

    #[test]
    fn resistor_across_reads_its_length_along_the_poly() {
        let mut cell = crate::layout::Cell::new("across");
        cell.add(pdk::POLY, Rect::new(-2080, 0, 2580, 690));
        cell.add(pdk::POLYRES, Rect::new(0, 0, 500, 690));
        cell.add(pdk::RPM, Rect::new(-2280, -300, 2780, 990));
        let devices = read_back(cell, "across").unwrap();
        assert_eq!((devices[0].w, devices[0].l), (0.69, 0.5));
    }

    #[test]
    fn resistor_of_no_kind_or_two_bodies_fails() {
        for (markers, name) in [(vec![], "none"), (vec![pdk::RPM, pdk::URPM], "both")] {
            let error = read_back(bare_resistor(&markers), name).unwrap_err().to_string();
            assert!(error.contains("bare:"), "{error}");
        }
        let mut twice = bare_resistor(&[pdk::RPM]);
        twice.add(pdk::POLYRES, Rect::new(0, 10000, 350, 10500));
        let error = read_back(twice, "twice").unwrap_err().to_string();
        assert!(error.contains("bare: more than one POLYRES"), "{error}");
        let mut odd_width = bare_resistor(&[pdk::RPM]);
        odd_width.shapes[1].1 = Rect::new(0, 0, 340, 10000);
        assert!(read_back(odd_width, "odd").is_err());
    }

    #[test]
    fn missing_gds_fails() {
        assert!(devices(Path::new("tests/cases/no_such.gds"), "cdn").is_err());
    }
}
