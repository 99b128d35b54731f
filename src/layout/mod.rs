use std::collections::BTreeMap;

use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsProperty, GdsStrans, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};

use crate::error::{Error, Result};
use crate::pdk::{self, Layer};

pub mod channel;
pub mod check;
pub mod floorplan;
pub mod group;
pub mod inspect;
pub mod mim;
pub mod mos;
pub mod resistor;
pub mod ring;
pub mod row;

/// GDS property attribute that carries an instance name on a reference.
pub const INSTANCE_NAME_ATTRIBUTE: i16 = 61;

// GEOMETRY
/// Axis-aligned rectangle in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    pub fn new(x0: i32, y0: i32, x1: i32, y1: i32) -> Self {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn centred(cx: i32, cy: i32, width: i32, height: i32) -> Self {
        Rect::new(
            cx - width / 2,
            cy - height / 2,
            cx - width / 2 + width,
            cy - height / 2 + height,
        )
    }

    pub fn width(&self) -> i32 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i32 {
        self.y1 - self.y0
    }

    pub fn centre_x(&self) -> i32 {
        (self.x0 + self.x1) / 2
    }

    pub fn centre_y(&self) -> i32 {
        (self.y0 + self.y1) / 2
    }

    pub fn grow(&self, by: i32) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn moved(&self, dx: i32, dy: i32) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let x0 = self.x0.max(other.x0);
        let y0 = self.y0.max(other.y0);
        let x1 = self.x1.min(other.x1);
        let y1 = self.y1.min(other.y1);
        (x0 < x1 && y0 < y1).then(|| Rect::new(x0, y0, x1, y1))
    }

    /// The mirror image about the line x = 0.
    pub fn mirrored(&self) -> Rect {
        Rect::new(-self.x1, self.y0, -self.x0, self.y1)
    }

    pub fn area_um2(&self) -> f64 {
        self.width() as f64 * self.height() as f64 / (pdk::DBU_PER_UM as f64).powi(2)
    }
}

/// Places as many squares of `size` as fit with `space` between them,
/// centred along the span from `start` to `end` as near as the
/// manufacturing grid allows. Returns the lower edge of each.
pub fn spread(start: i32, end: i32, size: i32, space: i32) -> Vec<i32> {
    let room = end - start;
    if room < size {
        return Vec::new();
    }
    let count = (room - size) / (size + space) + 1;
    let used = count * size + (count - 1) * space;
    let grid = pdk::MANUFACTURING_GRID;
    let first = start + (room - used) / 2 / grid * grid;
    (0..count).map(|i| first + i * (size + space)).collect()
}

// CELLS
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub net: String,
    pub layer: Layer,
    pub x: i32,
    pub y: i32,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Placement {
    pub cell: String,
    pub instance: String,
    pub x: i32,
    pub y: i32,
}

/// A port drawn on metal: the rectangle goes on the pin purpose and into the LEF.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub placements: Vec<Placement>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell {
            name: name.into(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |(l, _)| *l == layer).map(|(_, r)| r)
    }

    /// Moves everything the cell draws, so that its origin can sit at a corner.
    pub fn shift(&mut self, dx: i32, dy: i32) {
        for (_, rect) in &mut self.shapes {
            *rect = rect.moved(dx, dy);
        }
        for placement in &mut self.placements {
            placement.x += dx;
            placement.y += dy;
        }
        for label in &mut self.labels {
            label.x += dx;
            label.y += dy;
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.moved(dx, dy);
        }
    }

    /// The mirror image about the line x = 0, under a new name. Each
    /// placement moves to its mirrored place and keeps its cell, so the
    /// caller places mirrored subcells where they are not symmetric.
    pub fn mirrored(&self, name: &str) -> Cell {
        Cell {
            name: name.into(),
            shapes: self
                .shapes
                .iter()
                .map(|(layer, rect)| (*layer, rect.mirrored()))
                .collect(),
            placements: self
                .placements
                .iter()
                .map(|p| Placement { x: -p.x, ..p.clone() })
                .collect(),
            labels: self.labels.iter().map(|l| Label { x: -l.x, ..l.clone() }).collect(),
            pins: self
                .pins
                .iter()
                .map(|p| Pin {
                    rect: p.rect.mirrored(),
                    ..p.clone()
                })
                .collect(),
        }
    }

    pub fn pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.add(layer, rect);
        self.pins.push(Pin {
            net: net.into(),
            layer,
            rect,
        });
        self.labels.push(Label {
            net: net.into(),
            layer,
            x: rect.centre_x(),
            y: rect.centre_y(),
        });
    }
}

/// Cells of one layout, the top one last.
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }

    /// Every shape of a cell and its subcells in the cell's own coordinates.
    pub fn flatten(&self, name: &str) -> Result<Vec<(Layer, Rect)>> {
        let cell = self
            .cell(name)
            .ok_or_else(|| Error::Layout(format!("no cell {name}")))?;
        let mut shapes = cell.shapes.clone();
        for placement in &cell.placements {
            for (layer, rect) in self.flatten(&placement.cell)? {
                shapes.push((layer, rect.moved(placement.x, placement.y)));
            }
        }
        Ok(shapes)
    }

    pub fn bounding_box(&self, name: &str) -> Result<Rect> {
        self.flatten(name)?
            .iter()
            .filter(|(layer, _)| *layer != pdk::BOUNDARY)
            .map(|(_, rect)| *rect)
            .reduce(|a, b| a.union(&b))
            .ok_or_else(|| Error::Layout(format!("cell {name} is empty")))
    }

    pub fn to_gds(&self) -> GdsLibrary {
        // Dates at the Unix epoch keep the GDS the same from one build to the next.
        let epoch = chrono::DateTime::UNIX_EPOCH.naive_utc();
        let dates = GdsDateTimes {
            modified: epoch,
            accessed: epoch,
        };
        let mut library = GdsLibrary::new("captune_sizer");
        library.units = GdsUnits::new(1e-3, 1e-9);
        library.dates = dates.clone();
        for cell in &self.cells {
            let mut structure = GdsStruct::new(cell.name.clone());
            structure.dates = dates.clone();
            let mut merged: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
            for (layer, rect) in &cell.shapes {
                merged.entry(*layer).or_default().push(*rect);
            }
            for (layer, rects) in merged {
                for rect in rects {
                    structure.elems.push(boundary(layer, &rect));
                }
            }
            for pin in &cell.pins {
                let layer = pdk::pin_layer(pin.layer).expect("pins are on routing layers");
                structure.elems.push(boundary(layer, &pin.rect));
            }
            for label in &cell.labels {
                let layer = pdk::pin_layer(label.layer).expect("labels are on routing layers");
                structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                    string: label.net.clone(),
                    layer: layer.number,
                    texttype: layer.datatype,
                    xy: GdsPoint::new(label.x, label.y),
                    strans: Some(GdsStrans {
                        mag: Some(0.2),
                        ..Default::default()
                    }),
                    ..Default::default()
                }));
            }
            for placement in &cell.placements {
                structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                    name: placement.cell.clone(),
                    xy: GdsPoint::new(placement.x, placement.y),
                    properties: vec![GdsProperty {
                        attr: INSTANCE_NAME_ATTRIBUTE,
                        value: placement.instance.clone(),
                    }],
                    ..Default::default()
                }));
            }
            library.structs.push(structure);
        }
        library
    }
}

fn boundary(layer: Layer, rect: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.number,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&[
            (rect.x0, rect.y0),
            (rect.x1, rect.y0),
            (rect.x1, rect.y1),
            (rect.x0, rect.y1),
            (rect.x0, rect.y0),
        ]),
        ..Default::default()
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spread_centres_squares() {
        assert_eq!(spread(0, 510, 170, 170), vec![0, 340]);
        assert_eq!(spread(0, 600, 170, 170), vec![45, 385]);
        assert_eq!(spread(0, 610, 170, 170), vec![50, 390]);
        assert_eq!(spread(5, 611, 170, 170), vec![50, 390]);
        assert!(spread(0, 160, 170, 170).is_empty());
    }

    #[test]
    fn mirror_image_of_a_placed_cell() {
        let mut cell = Cell::new("a");
        cell.add(pdk::MET1, Rect::new(100, 0, 300, 50));
        cell.placements.push(Placement {
            cell: "b".into(),
            instance: "x".into(),
            x: 700,
            y: 10,
        });
        let image = cell.mirrored("a_mirror");
        assert_eq!(image.shapes[0].1, Rect::new(-300, 0, -100, 50));
        assert_eq!((image.placements[0].x, image.placements[0].y), (-700, 10));
        assert_eq!(image.mirrored("a").shapes, cell.shapes);
    }

    #[test]
    fn intersection_of_touching_rects_is_empty() {
        let a = Rect::new(0, 0, 10, 10);
        assert_eq!(a.intersection(&Rect::new(10, 0, 20, 10)), None);
        assert_eq!(a.intersection(&Rect::new(5, 5, 20, 20)), Some(Rect::new(5, 5, 10, 10)));
    }
}
