use std::collections::BTreeMap;

use super::mos::{to_grid, STRIP_METAL};
use super::row::GATE_TRACK;
use super::{spread, Cell, Library, Placement, Rect};
use crate::device::{number, Device, ResHighPo, ResXhighPo, Resistor};
use crate::error::{Error, Result};
use crate::pdk::{self, rule, Layer};

/// Where the router meets a drawn resistor: the metal 1 over each head, in
/// the cell's coordinates.
#[derive(Clone, Debug, PartialEq)]
pub struct ResistorTerminals {
    pub bottom: Rect,
    pub top: Rect,
}

/// One poly resistor of a block with its r0 and r1 nets.
#[derive(Clone, Debug)]
pub struct Segment {
    pub instance: String,
    pub device: Device,
    pub nets: [String; 2],
}

pub struct DrawnResistors {
    pub cell: Cell,
    pub subcells: Vec<Cell>,
    /// Every metal 2 track with its net, not yet drawn, so that the
    /// floorplan can carry it on to the net's column.
    pub tracks: Vec<(String, Rect)>,
    /// The edge of the implants, the markers and the tracks.
    pub outer: Rect,
}

// Contact slot of a precision resistor head (licon.1b, licon.1c)
const SLOT: i32 = 190;
const SLOT_LENGTH: i32 = 2000;
/// Between the slots of one head, which Magic's rules ask for.
const SLOT_SPACE: i32 = 520;
const PSDM_ENCLOSE_POLY: i32 = 110;
const NPC_ENCLOSE_POLY: i32 = 95;
const MARKER_ENCLOSE_POLY: i32 = 200; // rpm.3, urpm.3
const MARKER_WIDTH: i32 = 1270; // rpm.1a, urpm.1a
const MARKER_SPACE: i32 = 840; // rpm.2, urpm.2
/// Between the poly of neighbouring segments. Magic asks this of a
/// precision resistor against any other poly.
const SEGMENT_SPACE: i32 = 480;
const TRACK_CLEARANCE: i32 = 500;
const TRACK_SPACE: i32 = 200;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    High,
    Xhigh,
}

impl Kind {
    fn name(self) -> &'static str {
        match self {
            Kind::High => "res_high_po",
            Kind::Xhigh => "res_xhigh_po",
        }
    }

    fn marker(self) -> Layer {
        match self {
            Kind::High => pdk::RPM,
            Kind::Xhigh => pdk::URPM,
        }
    }
}

fn resistor_of(device: &Device) -> Option<(Kind, Resistor)> {
    match device {
        Device::ResHighPo(ResHighPo(res)) => Some((Kind::High, *res)),
        Device::ResXhighPo(ResXhighPo(res)) => Some((Kind::Xhigh, *res)),
        _ => None,
    }
}

/// How far a marker reaches past poly that spans `width` across, so that
/// the marker is at least `MARKER_WIDTH` wide.
fn marker_overhang(width: i32) -> i32 {
    let grid = pdk::MANUFACTURING_GRID;
    let half = (MARKER_WIDTH - width + 1) / 2;
    MARKER_ENCLOSE_POLY.max((half + grid - 1) / grid * grid)
}

fn marker_over(poly: Rect) -> Rect {
    let overhang = marker_overhang(poly.width());
    Rect::new(
        poly.x0 - overhang,
        poly.y0 - MARKER_ENCLOSE_POLY,
        poly.x1 + overhang,
        poly.y1 + MARKER_ENCLOSE_POLY,
    )
}

/// A res_high_po or res_xhigh_po with its body upright from the origin,
/// POLYRES exactly over the body, and a head of contact slots below and
/// above it. The cell is the same upside down, so either head may take r0.
pub fn draw_segment(name: &str, device: &Device) -> Result<(Cell, ResistorTerminals)> {
    let (kind, res) = resistor_of(device)
        .ok_or_else(|| Error::Layout(format!("{name}: {} is not a poly resistor", device.model())))?;
    if res.multiplier != 1 {
        return Err(Error::Layout(format!(
            "{name}: a multiplier is not drawn as copies yet"
        )));
    }
    let width = to_grid(res.w, "resistor width")?;
    let length = to_grid(res.l, "resistor length")?;
    let mut cell = Cell::new(name);

    // BODY
    let poly = Rect::new(0, -head_length(), width, length + head_length());
    cell.add(pdk::POLY, poly);
    cell.add(pdk::POLYRES, Rect::new(0, 0, width, length));
    cell.add(pdk::PSDM, poly.grow(PSDM_ENCLOSE_POLY));
    cell.add(pdk::NPC, poly.grow(NPC_ENCLOSE_POLY));
    cell.add(kind.marker(), marker_over(poly));

    // BOTTOM HEAD
    let slots = spread(
        rule::POLY_ENCLOSE_LICON,
        width - rule::POLY_ENCLOSE_LICON,
        SLOT,
        SLOT_SPACE,
    );
    if slots.is_empty() {
        return Err(Error::Layout(format!("{name}: body too narrow for a contact slot")));
    }
    let mut head: Vec<(Layer, Rect)> = Vec::new();
    let mut contacts: Option<Rect> = None;
    for &x in &slots {
        head.push((pdk::LICON, Rect::new(x, -SLOT_LENGTH, x + SLOT, 0)));
        let reach = rule::LI_ENCLOSE_LICON_END;
        let local = Rect::new(x - reach, -SLOT_LENGTH - reach, x + SLOT + reach, reach);
        head.push((pdk::LI, local));
        let left = x + (SLOT - rule::CONTACT) / 2;
        for y in spread(local.y0, local.y1, rule::CONTACT, rule::MCON_SPACE) {
            let contact = Rect::new(left, y, left + rule::CONTACT, y + rule::CONTACT);
            head.push((pdk::MCON, contact));
            contacts = Some(contacts.map_or(contact, |c| c.union(&contact)));
        }
    }
    let contacts = contacts.expect("a slot takes a column of mcons");
    // The head's metal 1 is at least as wide as the route down to a via.
    let side = rule::MET1_ENCLOSE_MCON.max((STRIP_METAL - contacts.width()) / 2);
    let bottom = Rect::new(
        contacts.x0 - side,
        contacts.y0 - rule::MET1_ENCLOSE_MCON_END,
        contacts.x1 + side,
        contacts.y1 + rule::MET1_ENCLOSE_MCON_END,
    );
    head.push((pdk::MET1, bottom));

    // TOP HEAD
    let mirror = |r: &Rect| Rect::new(r.x0, length - r.y1, r.x1, length - r.y0);
    for (layer, rect) in &head {
        cell.add(*layer, *rect);
        cell.add(*layer, mirror(rect));
    }
    let top = mirror(&bottom);
    Ok((cell, ResistorTerminals { bottom, top }))
}

/// Poly past POLYRES at each end: the slot and its poly enclosure.
fn head_length() -> i32 {
    SLOT_LENGTH + rule::POLY_ENCLOSE_LICON
}

fn segment_cell_name(prefix: &str, kind: Kind, res: &Resistor) -> String {
    let size = |v: f64| number(v).replace('.', "p");
    format!("{prefix}_{}_w{}_l{}", kind.name(), size(res.w), size(res.l))
}

/// Draws the segments left to right. Neighbours that share a net at level
/// heads are joined on metal 1, so a chain snakes. Every other head is
/// routed on metal 1 to a metal 2 track of its net, below the block for
/// bottom heads and above it for top heads. Segments of one kind must lie
/// side by side, under one RPM or URPM.
pub fn draw_block(prefix: &str, name: &str, segments: &[Segment]) -> Result<DrawnResistors> {
    if segments.is_empty() {
        return Err(Error::Layout(format!("{name}: a resistor block needs a segment")));
    }
    let mut drawn: BTreeMap<String, (Cell, ResistorTerminals)> = BTreeMap::new();
    let mut kinds = Vec::new();
    let mut widths = Vec::new();
    let mut lengths = Vec::new();
    for segment in segments {
        let (kind, res) = resistor_of(&segment.device).ok_or_else(|| {
            Error::Layout(format!(
                "{name}: {} is a {}, not a poly resistor",
                segment.instance,
                segment.device.model()
            ))
        })?;
        let cell_name = segment_cell_name(prefix, kind, &res);
        if !drawn.contains_key(&cell_name) {
            drawn.insert(cell_name.clone(), draw_segment(&cell_name, &segment.device)?);
        }
        kinds.push((kind, cell_name));
        widths.push(to_grid(res.w, "resistor width")?);
        lengths.push(to_grid(res.l, "resistor length")?);
    }

    // RUNS OF ONE KIND
    let mut runs: Vec<(Kind, Vec<usize>)> = Vec::new();
    for (index, (kind, _)) in kinds.iter().enumerate() {
        match runs.last_mut() {
            Some((last, members)) if last == kind => members.push(index),
            _ => {
                if runs.iter().any(|(k, _)| k == kind) {
                    return Err(Error::Layout(format!(
                        "{name}: segments of {} must lie side by side",
                        kind.name()
                    )));
                }
                runs.push((*kind, vec![index]));
            }
        }
    }

    // PLACEMENT
    let span = |members: &[usize]| -> i32 {
        let widths: i32 = members.iter().map(|&i| widths[i]).sum();
        widths + (members.len() as i32 - 1) * SEGMENT_SPACE
    };
    let mut cell = Cell::new(name);
    let mut bodies: Vec<Rect> = Vec::new();
    let mut heads: Vec<[Rect; 2]> = Vec::new();
    let mut x = 0;
    for (run, (_, members)) in runs.iter().enumerate() {
        if run > 0 {
            let before = marker_overhang(span(&runs[run - 1].1));
            let after = marker_overhang(span(members));
            x += before + MARKER_SPACE + after - SEGMENT_SPACE;
        }
        for &index in members {
            let (sub, terminals) = &drawn[&kinds[index].1];
            cell.placements.push(Placement {
                cell: sub.name.clone(),
                instance: segments[index].instance.clone(),
                x,
                y: 0,
            });
            let body = Rect::new(x, -head_length(), x + widths[index], lengths[index] + head_length());
            bodies.push(body);
            heads.push([terminals.bottom.moved(x, 0), terminals.top.moved(x, 0)]);
            x = body.x1 + SEGMENT_SPACE;
        }
    }

    // IMPLANTS AND MARKERS
    for (kind, members) in &runs {
        let poly = members.iter().map(|&i| bodies[i]).reduce(|a, b| a.union(&b)).unwrap();
        cell.add(pdk::PSDM, poly.grow(PSDM_ENCLOSE_POLY));
        cell.add(pdk::NPC, poly.grow(NPC_ENCLOSE_POLY));
        cell.add(kind.marker(), marker_over(poly));
    }

    // ORIENTATION
    // Each segment's nets at its bottom and top heads, in that order.
    let mut ends: Vec<[&str; 2]> = Vec::new();
    for (index, segment) in segments.iter().enumerate() {
        let [r0, r1] = [segment.nets[0].as_str(), segment.nets[1].as_str()];
        let flip = match index.checked_sub(1).map(|p| ends[p]) {
            Some([bottom, top]) => !(r0 == bottom || r1 == top) && (r1 == bottom || r0 == top),
            None => false,
        };
        ends.push(if flip { [r1, r0] } else { [r0, r1] });
    }

    // JOINS
    // Heads joined in a run along one side share a group number.
    let mut groups: Vec<[usize; 2]> = Vec::new();
    let mut next_group = 0;
    for index in 0..segments.len() {
        let mut pair = [0; 2];
        for k in 0..2 {
            let level = k == 0 || lengths[index.saturating_sub(1)] == lengths[index];
            let joined = index > 0 && level && ends[index - 1][k] == ends[index][k];
            if joined {
                let (a, b) = (heads[index - 1][k], heads[index][k]);
                cell.add(pdk::MET1, Rect::new(a.x0, a.y0, b.x1, b.y1));
                pair[k] = groups[index - 1][k];
            } else {
                pair[k] = next_group;
                next_group += 1;
            }
        }
        groups.push(pair);
    }

    // TRACKS
    // A net whose heads are all joined in one group stays inside the block.
    let mut net_groups: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    let mut net_heads: BTreeMap<&str, usize> = BTreeMap::new();
    for (index, pair) in groups.iter().enumerate() {
        for k in 0..2 {
            let list = net_groups.entry(ends[index][k]).or_default();
            if !list.contains(&pair[k]) {
                list.push(pair[k]);
            }
            *net_heads.entry(ends[index][k]).or_default() += 1;
        }
    }
    let inside = |net: &str| net_groups[net].len() == 1 && net_heads[net] > 1;
    let mut side_nets: [Vec<&str>; 2] = [Vec::new(), Vec::new()];
    for pair in &ends {
        for k in 0..2 {
            if !inside(pair[k]) && !side_nets[k].contains(&pair[k]) {
                side_nets[k].push(pair[k]);
            }
        }
    }
    let pitch = GATE_TRACK + TRACK_SPACE;
    let lower_first = -head_length() - TRACK_CLEARANCE - GATE_TRACK / 2;
    let upper_first = lengths.iter().max().unwrap() + head_length() + TRACK_CLEARANCE + GATE_TRACK / 2;
    let track_y = |k: usize, net: &str| -> i32 {
        let order = side_nets[k].iter().position(|n| *n == net).unwrap() as i32;
        if k == 0 {
            lower_first - order * pitch
        } else {
            upper_first + order * pitch
        }
    };

    // ROUTES
    let grid = pdk::MANUFACTURING_GRID;
    let mut spans: [BTreeMap<&str, (i32, i32)>; 2] = [BTreeMap::new(), BTreeMap::new()];
    for (index, pair) in ends.iter().enumerate() {
        for k in 0..2 {
            let net = pair[k];
            if inside(net) {
                continue;
            }
            let head = heads[index][k];
            let x = head.centre_x().div_euclid(grid) * grid;
            let y = track_y(k, net);
            let via = Rect::centred(x, y, rule::VIA, rule::VIA);
            let left = x - STRIP_METAL / 2;
            let metal = if k == 0 {
                Rect::new(left, via.y0 - rule::MET1_ENCLOSE_VIA_END, left + STRIP_METAL, head.y1)
            } else {
                Rect::new(left, head.y0, left + STRIP_METAL, via.y1 + rule::MET1_ENCLOSE_VIA_END)
            };
            cell.add(pdk::MET1, metal);
            cell.add(pdk::VIA, via);
            let span = spans[k].entry(net).or_insert((x, x));
            span.0 = span.0.min(x);
            span.1 = span.1.max(x);
        }
    }
    let reach = rule::VIA / 2 + rule::MET2_ENCLOSE_VIA_END;
    let mut tracks: Vec<(String, Rect)> = Vec::new();
    for k in 0..2 {
        for net in &side_nets[k] {
            let (x0, x1) = spans[k][net];
            let y = track_y(k, net);
            tracks.push((
                net.to_string(),
                Rect::new(
                    x0 - reach,
                    y - GATE_TRACK / 2,
                    x1 + reach,
                    y - GATE_TRACK / 2 + GATE_TRACK,
                ),
            ));
        }
    }

    let subcells: Vec<Cell> = drawn.into_values().map(|(c, _)| c).collect();
    let mut library = Library {
        cells: subcells.clone(),
    };
    library.cells.push(cell.clone());
    let mut outer = library.bounding_box(name)?;
    for (_, rect) in &tracks {
        outer = outer.union(rect);
    }
    Ok(DrawnResistors {
        cell,
        subcells,
        tracks,
        outer,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::Nfet01v8;

    fn xhigh(l: f64) -> Device {
        Device::ResXhighPo(ResXhighPo::new(0.35, l, 1).unwrap())
    }

    fn chain(count: usize, device: Device) -> Vec<Segment> {
        (0..count)
            .map(|k| {
                let from = if k == 0 { "a".to_string() } else { format!("joint{k}") };
                let to = if k + 1 == count {
                    "b".to_string()
                } else {
                    format!("joint{}", k + 1)
                };
                Segment {
                    instance: format!("bias_{k}"),
                    device,
                    nets: [from, to],
                }
            })
            .collect()
    }

    #[test]
    fn segment_is_the_same_upside_down() {
        let device = Device::ResHighPo(ResHighPo::new(0.69, 4.785, 1).unwrap());
        let (cell, terminals) = draw_segment("res", &device).unwrap();
        let polyres: Vec<&Rect> = cell.shapes_on(pdk::POLYRES).collect();
        assert_eq!(polyres, vec![&Rect::new(0, 0, 690, 4785)]);
        for (layer, rect) in &cell.shapes {
            let mirrored = Rect::new(rect.x0, 4785 - rect.y1, rect.x1, 4785 - rect.y0);
            assert!(cell.shapes.contains(&(*layer, mirrored)), "{layer:?} {rect:?}");
        }
        assert_eq!(
            terminals.top,
            Rect::new(
                terminals.bottom.x0,
                4785 - terminals.bottom.y1,
                terminals.bottom.x1,
                4785 - terminals.bottom.y0
            )
        );
        let poly = *cell.shapes_on(pdk::POLY).next().unwrap();
        assert_eq!(poly.y1 - 4785, SLOT_LENGTH + rule::POLY_ENCLOSE_LICON);
    }

    #[test]
    fn wide_body_takes_slots_that_fit() {
        let device = Device::ResHighPo(ResHighPo::new(2.85, 10.0, 1).unwrap());
        let (cell, _) = draw_segment("res", &device).unwrap();
        let slots: Vec<&Rect> = cell.shapes_on(pdk::LICON).filter(|r| r.y1 == 0).collect();
        assert_eq!(slots.len(), 4);
        assert!(slots[0].x0 >= rule::POLY_ENCLOSE_LICON && slots[3].x1 <= 2850 - rule::POLY_ENCLOSE_LICON);
        assert_eq!(slots[1].x0 - slots[0].x1, SLOT_SPACE);
    }

    #[test]
    fn chain_of_three_snakes_with_two_tracks() {
        let block = draw_block("cdn", "bias", &chain(3, xhigh(27.125))).unwrap();
        assert_eq!(block.subcells.len(), 1);
        assert_eq!(block.subcells[0].name, "cdn_res_xhigh_po_w0p35_l27p125");
        assert_eq!(block.cell.placements.len(), 3);
        let nets: Vec<&str> = block.tracks.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(nets, vec!["a", "b"]);
        let (a, b) = (block.tracks[0].1, block.tracks[1].1);
        assert!(a.y1 < 0 && b.y0 > 27125, "{a:?} {b:?}");
        assert_eq!(block.cell.shapes_on(pdk::VIA).count(), 2);
        // one join at the top of the first pair and one at the bottom of the second
        let joins: Vec<&Rect> = block
            .cell
            .shapes_on(pdk::MET1)
            .filter(|r| r.width() > SEGMENT_SPACE + 350)
            .collect();
        assert_eq!(joins.len(), 2);
        assert!(joins[0].centre_y() > 27125 && joins[1].centre_y() < 0, "{joins:?}");
        assert_eq!(block.cell.shapes_on(pdk::URPM).count(), 1);
        assert!(block.outer.y0 <= a.y0 && block.outer.y1 >= b.y1);
    }

    #[test]
    fn rx_between_the_rs_joins_its_middle_inside() {
        let device = Device::ResHighPo(ResHighPo::new(1.41, 11.82, 1).unwrap());
        let ends = [
            ("rs_p", "zin_p", "ladder_p"),
            ("rx_segment_p", "rx_p", "rx_middle"),
            ("rx_segment_n", "rx_middle", "rx_n"),
            ("rs_n", "zin_n", "ladder_n"),
        ];
        let segments: Vec<Segment> = ends
            .iter()
            .map(|(instance, r0, r1)| Segment {
                instance: instance.to_string(),
                device,
                nets: [r0.to_string(), r1.to_string()],
            })
            .collect();
        let block = draw_block("dpccii", "resistors", &segments).unwrap();
        assert_eq!(block.subcells.len(), 1);
        assert!(block.cell.placements.iter().all(|p| p.y == 0));
        let nets = |below: bool| -> Vec<&str> {
            block
                .tracks
                .iter()
                .filter(|(_, t)| (t.y1 < 0) == below)
                .map(|(n, _)| n.as_str())
                .collect()
        };
        assert_eq!(nets(true), ["zin_p", "rx_p", "rx_n", "zin_n"]);
        assert_eq!(nets(false), ["ladder_p", "ladder_n"]);
        // one join, over the tops of the two rx segments
        let joins: Vec<&Rect> = block
            .cell
            .shapes_on(pdk::MET1)
            .filter(|r| r.width() > SEGMENT_SPACE + 1410)
            .collect();
        assert_eq!(joins.len(), 1);
        let (second, third) = (&block.cell.placements[1], &block.cell.placements[2]);
        assert!(joins[0].centre_y() > 11820, "{joins:?}");
        assert!(joins[0].x0 >= second.x && joins[0].x1 <= third.x + 1410, "{joins:?}");
        assert_eq!(block.cell.shapes_on(pdk::RPM).count(), 1);
    }

    #[test]
    fn terminals_lie_on_grid() {
        let device = Device::ResXhighPo(ResXhighPo::new(1.41, 7.005, 1).unwrap());
        let (cell, terminals) = draw_segment("res", &device).unwrap();
        for rect in cell
            .shapes
            .iter()
            .map(|(_, r)| r)
            .chain([&terminals.bottom, &terminals.top])
        {
            for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
                assert_eq!(value % pdk::MANUFACTURING_GRID, 0, "{rect:?}");
            }
        }
    }

    #[test]
    fn off_grid_length_fails() {
        assert!(draw_segment("res", &xhigh(27.127)).is_err());
        assert!(draw_block("cdn", "bias", &chain(2, xhigh(27.127))).is_err());
    }

    #[test]
    fn mos_device_fails() {
        let fet = Device::Nfet01v8(Nfet01v8::new(1.0, 0.5, 1, 1).unwrap());
        assert!(draw_segment("res", &fet).is_err());
        let mut segments = chain(2, xhigh(10.0));
        segments[1].device = fet;
        assert!(draw_block("cdn", "bias", &segments).is_err());
    }

    #[test]
    fn empty_block_fails() {
        assert!(draw_block("cdn", "bias", &[]).is_err());
    }

    #[test]
    fn kinds_apart_fail() {
        let high = Device::ResHighPo(ResHighPo::new(0.35, 10.0, 1).unwrap());
        let mut segments = chain(3, xhigh(10.0));
        segments[1].device = high;
        assert!(draw_block("cdn", "bias", &segments).is_err());
        segments[2].device = high;
        let block = draw_block("cdn", "bias", &segments).unwrap();
        let urpm = *block.cell.shapes_on(pdk::URPM).next().unwrap();
        let rpm = *block.cell.shapes_on(pdk::RPM).next().unwrap();
        assert!(rpm.x0 - urpm.x1 >= MARKER_SPACE, "{urpm:?} {rpm:?}");
    }
}
