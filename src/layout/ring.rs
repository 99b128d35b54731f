use super::{spread, Cell, Rect};
use crate::pdk::{self, rule, Layer};

/// Width of the tap band: a contact with the tap's enclosure on both sides.
pub const TAP_BAND: i32 = rule::CONTACT + 2 * rule::TAP_ENCLOSE_LICON;
/// Width of the metal 1 band, wide enough to take a via across it.
pub const METAL_BAND: i32 = rule::VIA + 2 * rule::MET1_ENCLOSE_VIA + 30;

/// The four bands of a ring, each with its length along the side.
pub struct Ring {
    pub outer: Rect,
    /// Metal 1 of the left, right, bottom and top sides.
    pub metal: [Rect; 4],
}

/// A p-tap guard ring whose tap band encloses `inner`, contacted up to metal 1.
pub fn draw_ptap(cell: &mut Cell, inner: Rect) -> Ring {
    draw(cell, inner, pdk::PSDM)
}

/// An n-tap guard ring in an n-well that reaches `NWELL_ENCLOSE_NTAP` past it.
pub fn draw_ntap(cell: &mut Cell, inner: Rect) -> Ring {
    let ring = draw(cell, inner, pdk::NSDM);
    cell.add(pdk::NWELL, ring.outer.grow(rule::NWELL_ENCLOSE_NTAP));
    ring
}

/// Between the contacts of a band. They are sparse because each contact
/// is a node of the RC extraction, and a band carries almost no current.
const BAND_CONTACT_SPACE: i32 = 1800;

/// A tap band across a ring at height `y`, from the inside of one side to
/// the other, so that no diffusion between rows stands far from a tap.
/// Its metal 1 and li reach into the sides' own.
pub fn draw_band(cell: &mut Cell, ring: &Ring, y: i32, implant: Layer) {
    let inner_x0 = ring.outer.x0 + TAP_BAND;
    let inner_x1 = ring.outer.x1 - TAP_BAND;
    let tap = Rect::new(inner_x0, y - TAP_BAND / 2, inner_x1, y - TAP_BAND / 2 + TAP_BAND);
    cell.add(pdk::TAP, tap);
    cell.add(implant, tap.grow(rule::IMPLANT_ENCLOSE_DIFF));
    let (left, right) = (ring.metal[0].centre_x(), ring.metal[1].centre_x());
    let start = inner_x0 + rule::LICON_SPACE;
    let end = inner_x1 - rule::LICON_SPACE;
    let square = |x: i32| {
        Rect::new(
            x,
            y - rule::CONTACT / 2,
            x + rule::CONTACT,
            y - rule::CONTACT / 2 + rule::CONTACT,
        )
    };
    for x in spread(start, end, rule::CONTACT, BAND_CONTACT_SPACE) {
        cell.add(pdk::LICON, square(x));
    }
    cell.add(
        pdk::LI,
        Rect::new(
            left,
            y - rule::LI_WIDTH / 2,
            right,
            y - rule::LI_WIDTH / 2 + rule::LI_WIDTH,
        ),
    );
    for x in spread(start, end, rule::CONTACT, BAND_CONTACT_SPACE) {
        cell.add(pdk::MCON, square(x));
    }
    cell.add(
        pdk::MET1,
        Rect::new(left, y - METAL_BAND / 2, right, y - METAL_BAND / 2 + METAL_BAND),
    );
}

fn draw(cell: &mut Cell, inner: Rect, implant: Layer) -> Ring {
    let band = TAP_BAND;
    let outer = inner.grow(band);
    let sides = [
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
    ];
    let mut metal = [Rect::new(0, 0, 0, 0); 4];
    for (index, side) in sides.iter().enumerate() {
        cell.add(pdk::TAP, *side);
        cell.add(implant, side.grow(rule::IMPLANT_ENCLOSE_DIFF));
        let vertical = index < 2;
        let (centre, start, end) = if vertical {
            (
                side.centre_x(),
                side.y0 + band + rule::LICON_SPACE,
                side.y1 - band - rule::LICON_SPACE,
            )
        } else {
            (
                side.centre_y(),
                side.x0 + rule::LICON_SPACE,
                side.x1 - rule::LICON_SPACE,
            )
        };
        let place = |along: i32| {
            if vertical {
                Rect::new(
                    centre - rule::CONTACT / 2,
                    along,
                    centre - rule::CONTACT / 2 + rule::CONTACT,
                    along + rule::CONTACT,
                )
            } else {
                Rect::new(
                    along,
                    centre - rule::CONTACT / 2,
                    along + rule::CONTACT,
                    centre - rule::CONTACT / 2 + rule::CONTACT,
                )
            }
        };
        for along in spread(start, end, rule::CONTACT, rule::LICON_SPACE) {
            cell.add(pdk::LICON, place(along));
        }
        let local = if vertical {
            Rect::new(
                centre - rule::LI_WIDTH / 2,
                side.y0,
                centre - rule::LI_WIDTH / 2 + rule::LI_WIDTH,
                side.y1,
            )
        } else {
            Rect::new(
                side.x0,
                centre - rule::LI_WIDTH / 2,
                side.x1,
                centre - rule::LI_WIDTH / 2 + rule::LI_WIDTH,
            )
        };
        cell.add(pdk::LI, local);
        for along in spread(start, end, rule::CONTACT, rule::MCON_SPACE) {
            cell.add(pdk::MCON, place(along));
        }
        metal[index] = if vertical {
            Rect::new(
                centre - METAL_BAND / 2,
                side.y0,
                centre - METAL_BAND / 2 + METAL_BAND,
                side.y1,
            )
        } else {
            Rect::new(
                side.x0,
                centre - METAL_BAND / 2,
                side.x1,
                centre - METAL_BAND / 2 + METAL_BAND,
            )
        };
        cell.add(pdk::MET1, metal[index]);
    }
    Ring { outer, metal }
}
