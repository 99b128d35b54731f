use super::mos::to_grid;
use super::{spread, Cell, Rect};
use crate::device::CapMimM3;
use crate::error::{Error, Result};
use crate::pdk::{self, rule};

/// Where the router meets a drawn MIM capacitor, on metal 4 in the cell's
/// coordinates. Each is a stub whose left edge a wire may continue.
#[derive(Clone, Debug, PartialEq)]
pub struct MimTerminals {
    pub top: Rect,
    pub bottom: Rect,
}

/// Width of the metal 4 stubs and of the wires that continue them.
pub const WIRE: i32 = 500;
/// Metal 3 of the bottom plate to the left of the capm, which takes the
/// plate's via3 column.
const LANDING: i32 = 1000;
const TOP_WIRE_RISE: i32 = 400;
/// Between the vias of the top plate, a pitch of 4 um.
const TOP_VIA_SPACE: i32 = 3800;

/// A cap_mim_m3_1 of the device's sides. The capm sits on a metal 3 bottom
/// plate and carries a field of via3 up to the metal 4 of the top plate.
/// The bottom plate is reached through a via3 column on its landing to the
/// left, and the top plate through a metal 4 stub that rises above the
/// plate and turns left, so both stubs leave the capacitor to the left.
pub fn draw(name: &str, cap: &CapMimM3) -> Result<(Cell, MimTerminals)> {
    if cap.multiplier != 1 {
        return Err(Error::Layout(format!(
            "{name}: a multiplier is not drawn as copies yet"
        )));
    }
    let width = to_grid(cap.w, "capacitor width")?;
    let length = to_grid(cap.l, "capacitor length")?;
    let mut cell = Cell::new(name);

    // PLATES
    let capm = Rect::new(0, 0, width, length);
    cell.add(pdk::CAPM, capm);
    let plate = capm.grow(rule::MET3_ENCLOSE_CAPM);
    let landing = Rect::new(plate.x0 - LANDING, plate.y0, plate.x0, plate.y1);
    cell.add(pdk::MET3, plate.union(&landing));
    cell.add(pdk::MET4, capm);

    // TOP PLATE CONTACTS
    // The via3 field is sparse because every via is a resistor of the RC
    // extraction, and a dense field on a 47 um plate would hold 13000.
    let field = capm.grow(-rule::CAPM_ENCLOSE_VIA3);
    let columns = spread(field.x0, field.x1, rule::VIA3, TOP_VIA_SPACE);
    let rows = spread(field.y0, field.y1, rule::VIA3, TOP_VIA_SPACE);
    if columns.is_empty() || rows.is_empty() {
        return Err(Error::Layout(format!("{name}: capm too small for a via3")));
    }
    for &x in &columns {
        for &y in &rows {
            cell.add(pdk::VIA3, Rect::new(x, y, x + rule::VIA3, y + rule::VIA3));
        }
    }

    // BOTTOM PLATE CONTACTS
    let via_x = landing.x0 + rule::MET3_ENCLOSE_VIA3_END;
    let via_column = spread(
        landing.y0 + rule::MET3_ENCLOSE_VIA3_END,
        landing.y1 - rule::MET3_ENCLOSE_VIA3_END,
        rule::VIA3,
        rule::VIA3_SPACE,
    );
    for &y in &via_column {
        cell.add(pdk::VIA3, Rect::new(via_x, y, via_x + rule::VIA3, y + rule::VIA3));
    }
    let bottom_metal = Rect::new(landing.x0, landing.y0, landing.x0 + WIRE, landing.y1);
    cell.add(pdk::MET4, bottom_metal);
    let bottom = Rect::new(landing.x0, landing.y0, landing.x0 + WIRE, landing.y0 + WIRE);

    // TOP PLATE STUB
    let wire_y = plate.y1 + TOP_WIRE_RISE;
    let rise = Rect::new(capm.x0, capm.y1, capm.x0 + WIRE, wire_y + WIRE);
    let top = Rect::new(landing.x0, wire_y, capm.x0 + WIRE, wire_y + WIRE);
    cell.add(pdk::MET4, rise);
    cell.add(pdk::MET4, top);
    Ok((cell, MimTerminals { top, bottom }))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn plate_encloses_capm_and_stubs_leave_to_the_left() {
        let cap = CapMimM3::new(10.0, 5.0, 1).unwrap();
        let (cell, terminals) = draw("mim", &cap).unwrap();
        let capm = *cell.shapes_on(pdk::CAPM).next().unwrap();
        assert_eq!((capm.width(), capm.height()), (10000, 5000));
        let plate = *cell.shapes_on(pdk::MET3).next().unwrap();
        assert_eq!(plate.x1 - capm.x1, rule::MET3_ENCLOSE_CAPM);
        assert_eq!(capm.y0 - plate.y0, rule::MET3_ENCLOSE_CAPM);
        assert_eq!(terminals.top.x0, terminals.bottom.x0);
        assert!(terminals.top.y0 >= plate.y1 + rule::MET4_SPACE);
        assert!(terminals.bottom.x1 + rule::MET4_SPACE <= capm.x0);
        let outside = cell.shapes_on(pdk::VIA3).filter(|v| v.intersection(&capm).is_none());
        for via in outside {
            assert!(via.x1 + rule::CAPM_VIA3_SPACE <= capm.x0, "{via:?}");
        }
    }

    #[test]
    fn off_grid_side_fails() {
        let cap = CapMimM3::new(10.002, 5.0, 1).unwrap();
        assert!(draw("mim", &cap).is_err());
    }
}
