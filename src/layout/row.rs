use std::collections::BTreeMap;

use super::mos::{self, MosTerminals, Polarity, STRIP_METAL};
use super::{spread, Cell, Library, Placement, Rect};
use crate::device::Mos;
use crate::error::{Error, Result};
use crate::pdk::{self, rule};

/// One transistor of a matched row, with its nets.
#[derive(Clone, Debug)]
pub struct RowDevice {
    pub instance: String,
    pub mos: Mos,
    pub drain: String,
    pub gate: String,
    pub source: String,
}

pub const DIFFUSION_GAP: i32 = 600;
/// Gate tracks carry no DC current and take one via.
pub const GATE_TRACK: i32 = rule::VIA + 2 * rule::MET2_ENCLOSE_VIA;
/// Source and drain tracks carry the divided currents. Their resistance adds
/// to some units and not others, so they are wide and take two vias.
pub const STRIP_TRACK: i32 = 800;
const TRACK_SPACE: i32 = 200;
const CHANNEL_CLEARANCE: i32 = 500;

/// The vias that join a vertical metal 1 at `x` to a track.
fn via_column(x: i32, track_y: i32, track_width: i32) -> Vec<Rect> {
    let bottom = track_y - track_width / 2 + rule::MET2_ENCLOSE_VIA;
    spread(
        bottom,
        bottom + track_width - 2 * rule::MET2_ENCLOSE_VIA,
        rule::VIA,
        rule::VIA_SPACE,
    )
    .into_iter()
    .map(|y| Rect::new(x - rule::VIA / 2, y, x - rule::VIA / 2 + rule::VIA, y + rule::VIA))
    .collect()
}

/// A placed row: its cell with the routing channels, and the metal 2 track of each net.
pub struct Row {
    pub cell: Cell,
    pub subcells: Vec<Cell>,
    /// Tracks below the row (sources and drains) and above it (gates).
    pub lower_tracks: BTreeMap<String, Rect>,
    pub upper_tracks: BTreeMap<String, Rect>,
    pub content: Rect,
}

fn device_cell_name(prefix: &str, mos: &Mos, polarity: Polarity) -> String {
    let size = |v: f64| crate::device::number(v).replace('.', "p");
    let kind = match polarity {
        Polarity::N => "nfet",
        Polarity::P => "pfet",
    };
    format!("{prefix}_{kind}_w{}_l{}_nf{}", size(mos.w), size(mos.l), mos.fingers)
}

/// One finger of a device's width and length, for the dummy beside it.
fn dummy_of(instance: &str, mos: &Mos, net: &str) -> RowDevice {
    RowDevice {
        instance: instance.into(),
        mos: Mos {
            w: mos.finger_w(),
            fingers: 1,
            multiplier: 1,
            ..*mos
        },
        drain: net.into(),
        gate: net.into(),
        source: net.into(),
    }
}

/// Places the devices left to right, each `DIFFUSION_GAP` from the last,
/// with a dummy at each end of one finger of its neighbour's size, tied
/// wholly to `dummy_net` and named `dummy_{name}_left` and `_right`. Every
/// strip is routed down to a track of its net and every gate up to one.
pub fn draw(prefix: &str, name: &str, polarity: Polarity, devices: &[RowDevice], dummy_net: &str) -> Result<Row> {
    let (Some(first), Some(last)) = (devices.first(), devices.last()) else {
        return Err(Error::Layout(format!("{name}: a row needs a device")));
    };
    let mut drawn: BTreeMap<String, (Cell, MosTerminals)> = BTreeMap::new();
    let mut order = vec![dummy_of(&format!("dummy_{name}_left"), &first.mos, dummy_net)];
    order.extend(devices.iter().cloned());
    order.push(dummy_of(&format!("dummy_{name}_right"), &last.mos, dummy_net));

    for device in &order {
        let cell_name = device_cell_name(prefix, &device.mos, polarity);
        if !drawn.contains_key(&cell_name) {
            drawn.insert(cell_name.clone(), mos::draw(&cell_name, &device.mos, polarity)?);
        }
    }

    // PLACEMENT
    let mut cell = Cell::new(name);
    let mut placed = Vec::new();
    let mut x = 0;
    for device in &order {
        let cell_name = device_cell_name(prefix, &device.mos, polarity);
        let terminals = drawn[&cell_name].1.clone();
        cell.placements.push(Placement {
            cell: cell_name.clone(),
            instance: device.instance.clone(),
            x,
            y: 0,
        });
        let width = terminals.diffusion.width();
        placed.push((device, x, terminals));
        x += width + DIFFUSION_GAP;
    }
    let diffusion = placed
        .iter()
        .map(|(_, x, t)| t.diffusion.moved(*x, 0))
        .reduce(|a, b| a.union(&b))
        .unwrap();
    let implant = match polarity {
        Polarity::N => pdk::NSDM,
        Polarity::P => pdk::PSDM,
    };
    cell.add(implant, diffusion.grow(rule::IMPLANT_ENCLOSE_DIFF));

    // TRACKS
    let mut lower_nets: Vec<String> = vec![dummy_net.into()];
    let mut upper_nets: Vec<String> = vec![dummy_net.into()];
    for device in &order {
        for net in [&device.source, &device.drain] {
            if !lower_nets.contains(net) {
                lower_nets.push(net.clone());
            }
        }
        if !upper_nets.contains(&device.gate) {
            upper_nets.push(device.gate.clone());
        }
    }
    let lower_first = diffusion.y0 - rule::POLY_PAST_DIFF - CHANNEL_CLEARANCE - STRIP_TRACK / 2;
    let gate_top = placed.iter().map(|(_, _, t)| t.gate.y1).max().unwrap();
    let upper_first = gate_top + CHANNEL_CLEARANCE + GATE_TRACK / 2;
    let lower_y: BTreeMap<&String, i32> = lower_nets
        .iter()
        .enumerate()
        .map(|(k, n)| (n, lower_first - k as i32 * (STRIP_TRACK + TRACK_SPACE)))
        .collect();
    let upper_y: BTreeMap<&String, i32> = upper_nets
        .iter()
        .enumerate()
        .map(|(k, n)| (n, upper_first + k as i32 * (GATE_TRACK + TRACK_SPACE)))
        .collect();

    // ROUTING
    let mut lower_x: BTreeMap<String, (i32, i32)> = BTreeMap::new();
    let mut upper_x: BTreeMap<String, (i32, i32)> = BTreeMap::new();
    let note = |spans: &mut BTreeMap<String, (i32, i32)>, net: &str, x: i32| {
        let span = spans.entry(net.into()).or_insert((x, x));
        span.0 = span.0.min(x);
        span.1 = span.1.max(x);
    };
    for (device, x, terminals) in &placed {
        for (k, strip) in terminals.strips.iter().enumerate() {
            let net = if k % 2 == 0 { &device.source } else { &device.drain };
            let strip = strip.moved(*x, 0);
            let vias = via_column(strip.centre_x(), lower_y[net], STRIP_TRACK);
            let bottom = vias[0].y0 - rule::MET1_ENCLOSE_VIA_END;
            cell.add(pdk::MET1, Rect::new(strip.x0, bottom, strip.x1, strip.y1));
            for via in vias {
                cell.add(pdk::VIA, via);
            }
            note(&mut lower_x, net, strip.centre_x());
        }
        let gate = terminals.gate.moved(*x, 0);
        let vias = via_column(gate.centre_x(), upper_y[&device.gate], GATE_TRACK);
        let top = vias[vias.len() - 1].y1 + rule::MET1_ENCLOSE_VIA_END;
        let left = gate.centre_x() - STRIP_METAL / 2;
        cell.add(pdk::MET1, Rect::new(left, gate.y0, left + STRIP_METAL, top));
        for via in vias {
            cell.add(pdk::VIA, via);
        }
        note(&mut upper_x, &device.gate, gate.centre_x());
    }

    let reach = STRIP_METAL / 2 + rule::MET2_ENCLOSE_VIA_END;
    let track =
        |spans: &BTreeMap<String, (i32, i32)>, ys: &BTreeMap<&String, i32>, width: i32| -> BTreeMap<String, Rect> {
            spans
                .iter()
                .map(|(net, (x0, x1))| {
                    let y = ys[net];
                    (
                        net.clone(),
                        Rect::new(x0 - reach, y - width / 2, x1 + reach, y - width / 2 + width),
                    )
                })
                .collect()
        };
    let lower_tracks = track(&lower_x, &lower_y, STRIP_TRACK);
    let upper_tracks = track(&upper_x, &upper_y, GATE_TRACK);

    let mut subcells: Vec<Cell> = drawn.into_values().map(|(c, _)| c).collect();
    subcells.sort_by(|a, b| a.name.cmp(&b.name));
    let mut library = Library {
        cells: subcells.clone(),
    };
    library.cells.push(cell.clone());
    let mut content = library.bounding_box(name)?;
    for rect in lower_tracks.values().chain(upper_tracks.values()) {
        content = content.union(rect);
    }
    Ok(Row {
        cell,
        subcells,
        lower_tracks,
        upper_tracks,
        content,
    })
}
