use super::mos::Polarity;
use super::row::{self, RowDevice};
use super::{ring, Cell, Rect};
use crate::error::{Error, Result};
use crate::pdk::{self, rule};

/// Transistors of one polarity on one body net, drawn in rows inside one
/// guard ring: a p-tap ring for NMOS, and for PMOS an n-tap ring in the
/// n-well that the group alone holds.
#[derive(Clone, Debug)]
pub struct Group {
    pub name: String,
    pub polarity: Polarity,
    pub body: String,
    pub rows: Vec<Vec<RowDevice>>,
}

pub struct DrawnGroup {
    pub cell: Cell,
    pub subcells: Vec<Cell>,
    /// Every metal 2 track with its net, not yet drawn, so that the
    /// floorplan can carry it on to the net's column.
    pub tracks: Vec<(String, Rect)>,
    /// The edge of the well or of the ring's implant.
    pub outer: Rect,
}

pub const RING_CLEARANCE: i32 = 700;

/// Draws the rows bottom to top, names them `{name}{index}`, encloses them
/// in the ring and ties the ring to the body net's tracks on both sides.
pub fn draw(prefix: &str, group: &Group) -> Result<DrawnGroup> {
    if group.rows.is_empty() {
        return Err(Error::Layout(format!("{prefix}: group {} has no row", group.name)));
    }
    let mut cell = Cell::new(&group.name);
    let mut subcells: Vec<Cell> = Vec::new();
    let mut tracks: Vec<(String, Rect)> = Vec::new();
    let mut content: Option<Rect> = None;

    // ROWS
    // A tap band between each two rows keeps every diffusion within the
    // latch-up reach of a tap however wide the rows are.
    let mut bands = Vec::new();
    for (index, devices) in group.rows.iter().enumerate() {
        let name = format!("{}{index}", group.name);
        let mut drawn = row::draw(prefix, &name, group.polarity, devices, &group.body)?;
        let dy = match content {
            None => 0,
            Some(c) => {
                let band = c.y1 + RING_CLEARANCE + ring::TAP_BAND / 2;
                bands.push(band);
                band + ring::TAP_BAND / 2 + RING_CLEARANCE - drawn.content.y0
            }
        };
        drawn.cell.shift(0, dy);
        cell.shapes.extend(drawn.cell.shapes);
        cell.placements.extend(drawn.cell.placements);
        for sub in drawn.subcells {
            if !subcells.iter().any(|c| c.name == sub.name) {
                subcells.push(sub);
            }
        }
        for (net, track) in drawn.lower_tracks.into_iter().chain(drawn.upper_tracks) {
            tracks.push((net, track.moved(0, dy)));
        }
        let moved = drawn.content.moved(0, dy);
        content = Some(content.map_or(moved, |c| c.union(&moved)));
    }
    let content = content.unwrap();

    // GUARD RING
    let inner = content.grow(RING_CLEARANCE);
    let (ring, outer) = match group.polarity {
        Polarity::N => {
            let ring = ring::draw_ptap(&mut cell, inner);
            let outer = ring.outer.grow(rule::IMPLANT_ENCLOSE_DIFF);
            (ring, outer)
        }
        Polarity::P => {
            let ring = ring::draw_ntap(&mut cell, inner);
            let outer = ring.outer.grow(rule::NWELL_ENCLOSE_NTAP);
            (ring, outer)
        }
    };

    let implant = match group.polarity {
        Polarity::N => pdk::PSDM,
        Polarity::P => pdk::NSDM,
    };
    for y in bands {
        ring::draw_band(&mut cell, &ring, y, implant);
    }

    // BODY TIES
    let (left, right) = (ring.metal[0], ring.metal[1]);
    for (_, track) in tracks.iter_mut().filter(|(net, _)| *net == group.body) {
        let reach = rule::VIA / 2 + rule::MET2_ENCLOSE_VIA_END;
        *track = Rect::new(
            left.centre_x() - reach,
            track.y0,
            track.x1.max(right.centre_x() + reach),
            track.y1,
        );
        for side in [left, right] {
            cell.add(
                pdk::VIA,
                Rect::centred(side.centre_x(), track.centre_y(), rule::VIA, rule::VIA),
            );
        }
    }
    Ok(DrawnGroup {
        cell,
        subcells,
        tracks,
        outer,
    })
}
