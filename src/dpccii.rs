use std::collections::BTreeMap;

use crate::build::{CellKind, Drawing, Subcells};
use crate::cells::{bias, cdn, cmfb, inverter};
use crate::circuit::{Circuit, Instance, Part};
use crate::device::Device;
use crate::error::{Error, Result};
use crate::layout::channel::{self, Channel, Drop, DROP, DROP_PITCH};
use crate::layout::group::{self, Group};
use crate::layout::mos::{Polarity, STRIP_METAL};
use crate::layout::resistor::{self, Segment};
use crate::layout::{floorplan, spread, Cell, Label, Library, Placement, Rect};
use crate::lef;
use crate::pdk::{self, rule};

pub const NAME: &str = "dpccii";
pub const PORTS: [&str; 13] = [
    "yp", "yn", "xp", "xn", "zp", "zn", "c2", "c1", "c0", "vcm", "ibias", "vdd", "vss",
];
pub const HALVES: [&str; 2] = ["p", "n"];

// X RESISTOR
/// Ladder unit at the X end of each half of rx, `{RX_UNIT}_p` and `_n`.
pub const RX_UNIT: &str = "rx_unit";
/// res_high_po segment of each half of rx, `{RX_SEGMENT}_p` and `_n`.
pub const RX_SEGMENT: &str = "rx_segment";
/// Net between the two segments. The nets rx_p and rx_n between each
/// unit and its segment are those that the benches probe.
pub const RX_MIDDLE: &str = "rx_middle";

pub const CELL: CellKind = CellKind {
    name: NAME,
    drawing: Some(Drawing {
        port_kind: lef::analog_port,
        draw,
    }),
};
fn place(circuit: &mut Circuit, name: &str, part: &str, nets: &[&str]) {
    circuit.instances.push(Instance {
        name: name.into(),
        part: Part::Circuit(part.into()),
        nets: nets.iter().map(|n| n.to_string()).collect(),
    });
}

/// The block: ccii_in, the X resistor, a series resistor and a ladder for
/// each polarity, ccii_out, the bias, the Z common-mode loop and the code
/// inverters. Both ladders return their o2 current to vcm. Each half of rx
/// is a ladder unit and a res_high_po segment, so that X sees the load that
/// Z sees through rs and the ladder input at every corner, and each rs is
/// one such segment.
pub fn block(unit: Device, segment: Device) -> Circuit {
    let mut circuit = Circuit::new(NAME, &PORTS);
    let lines = ["ibias", "vbnc", "vbp", "vbpc", "vdd", "vss"];
    place(&mut circuit, "bias", bias::NAME, &lines);
    let mut ccii_in = vec!["yp", "yn", "xp", "xn", "xp", "xn", "zin_p", "zin_n"];
    ccii_in.extend(lines);
    place(&mut circuit, "ccii_in", "ccii_in", &ccii_in);
    for half in HALVES {
        let (x, end) = (format!("x{half}"), format!("rx_{half}"));
        circuit.add_device(&format!("{RX_UNIT}_{half}"), unit, &[&x, "vdd", &end, "vss"]);
    }
    circuit.add_device(&format!("{RX_SEGMENT}_p"), segment, &["rx_p", RX_MIDDLE, "vss"]);
    circuit.add_device(&format!("{RX_SEGMENT}_n"), segment, &[RX_MIDDLE, "rx_n", "vss"]);
    for half in HALVES {
        let (z, ladder, o1) = (format!("zin_{half}"), format!("ladder_{half}"), format!("o1{half}"));
        circuit.add_device(&format!("rs_{half}"), segment, &[&z, &ladder, "vss"]);
        let nets = [&ladder, &o1, "vcm", "c2", "c1", "c0", "cb2", "cb1", "cb0", "vdd", "vss"];
        place(&mut circuit, &format!("cdn_{half}"), cdn::NAME, &nets);
    }
    let mut ccii_out = vec!["vcm", "vcm", "o1p", "o1n", "o1p", "o1n", "zp", "zn"];
    ccii_out.extend(lines);
    place(&mut circuit, "ccii_out", "ccii_out", &ccii_out);
    place(
        &mut circuit,
        "cmfb",
        cmfb::NAME,
        &["zp", "zn", "vcm", "vbp", "vdd", "vss"],
    );
    for bit in 0..cdn::BITS {
        let (code, complement) = (format!("c{bit}"), format!("cb{bit}"));
        place(
            &mut circuit,
            &format!("inverter{bit}"),
            inverter::NAME,
            &[&code, &complement, "vdd", "vss"],
        );
    }
    circuit
}

// LAYOUT
/// Between two cells of a row, and between a cell and the drops beside it.
const GAP: i32 = 3000;
/// How far a cell of the lower row moves right when its pin columns would
/// meet the drops of the upper row.
const NUDGE: i32 = 500;

/// A cell of the block placed from its own layout, with its pins kept as
/// plain metal, the net of each pin and the place of its lower left corner.
struct Placed {
    instance: String,
    cell: String,
    extent: Rect,
    pins: Vec<(String, pdk::Layer, Rect)>,
}

impl Placed {
    fn at(&self, x: i32, y: i32) -> (i32, i32) {
        (x - self.extent.x0, y - self.extent.y0)
    }
}

/// The CCIIs stand in the upper row, and the resistors with the units of
/// rx, the CMFB, the two ladders one above the other, the bias and the
/// inverters in the lower row. The resistors stand at the left edge beside
/// the ports' pins, so that the X pins meet the tracks of rx where its
/// current runs. Every net of a placed cell has a metal 2 track in the
/// channel between the rows, which the pin columns of the cells reach on
/// metal 3, and each port's track ends in its pin at the block's left edge.
fn draw(circuit: &Circuit, subcells: &Subcells) -> Result<Library> {
    let mut library = Library::default();
    let mut placed: BTreeMap<String, Placed> = BTreeMap::new();
    let mut drawn: BTreeMap<String, (Circuit, Rect, Vec<crate::layout::Pin>)> = BTreeMap::new();
    for instance in &circuit.instances {
        let Part::Circuit(part) = &instance.part else { continue };
        if !drawn.contains_key(part) {
            let (child, child_library) = subcells(part)?;
            let extent = child_library.bounding_box(part)?;
            let pins = child_library
                .cell(part)
                .expect("a drawn cell is in its library")
                .pins
                .clone();
            merge(&mut library, child_library, part)?;
            drawn.insert(part.clone(), (child, extent, pins));
        }
        let (child, extent, pins) = &drawn[part];
        let mut nets = Vec::new();
        for pin in pins {
            let index = child
                .ports
                .iter()
                .position(|p| *p == pin.net)
                .ok_or_else(|| Error::Layout(format!("{}: pin {} of {part} is no port", circuit.name, pin.net)))?;
            nets.push((instance.nets[index].clone(), pin.layer, pin.rect));
        }
        placed.insert(
            instance.name.clone(),
            Placed {
                instance: instance.name.clone(),
                cell: part.clone(),
                extent: *extent,
                pins: nets,
            },
        );
    }
    let take = |name: &str| -> Result<&Placed> {
        placed
            .get(name)
            .ok_or_else(|| Error::Layout(format!("{}: no instance {name} to place", circuit.name)))
    };
    let mut cell = Cell::new(NAME);
    let mut drops: Vec<Drop> = Vec::new();
    let place = |cell: &mut Cell, part: &Placed, x: i32, y: i32| {
        let (dx, dy) = part.at(x, y);
        cell.placements.push(Placement {
            cell: part.cell.clone(),
            instance: part.instance.clone(),
            x: dx,
            y: dy,
        });
        (dx, dy)
    };

    // UPPER ROW
    let mut x = 0;
    for name in ["ccii_out", "ccii_in"] {
        let part = take(name)?;
        let (dx, dy) = place(&mut cell, part, x, 0);
        drops.extend(column_drops(circuit, part, dx, dy, false)?);
        x += part.extent.width() + GAP;
    }
    let upper: Vec<i32> = drops.iter().map(|d| d.x).collect();

    // CHANNEL
    // Nets that only devices of the block meet stay inside the resistors.
    let mut nets: Vec<String> = circuit.ports.clone();
    for instance in circuit.instances.iter().filter(|i| matches!(i.part, Part::Circuit(_))) {
        for net in &instance.nets {
            if !nets.contains(net) {
                nets.push(net.clone());
            }
        }
    }
    let channel = Channel::new(0, &nets, &["vdd", "vss"]);
    let top = channel.bottom;
    let clear = |xs: &[i32], taken: &[i32]| xs.iter().all(|x| taken.iter().all(|t| (x - t).abs() >= DROP_PITCH));

    // LOWER ROW
    let mut x = 0;
    let mut taken = upper.clone();
    let mut free: Vec<(&Placed, i32, i32)> = Vec::new();
    for name in [
        "resistors",
        "cmfb",
        "ladders",
        "bias",
        "inverter0",
        "inverter1",
        "inverter2",
    ] {
        match name {
            "resistors" => {
                let stack = x_resistor(circuit)?;
                merge(&mut library, Library { cells: stack.subcells }, "resistors")?;
                let columns: Vec<i32> = stack.tracks.iter().map(|(_, _, column)| *column).collect();
                let first = columns.iter().fold(stack.outer.x0, |a, &c| a.min(c));
                let last = columns.iter().fold(stack.outer.x1, |a, &c| a.max(c));
                let moved = |dx: i32| -> Vec<i32> { columns.iter().map(|c| c + dx).collect() };
                let mut dx = x + GAP - first;
                while !clear(&moved(dx), &taken) {
                    dx += NUDGE;
                }
                let dy = top - stack.outer.y1;
                let mut block = stack.cell;
                block.shift(dx, dy);
                cell.shapes.extend(block.shapes);
                cell.placements.extend(block.placements);
                cell.labels.extend(block.labels);
                for (net, track, column) in &stack.tracks {
                    let (track, column) = (track.moved(dx, dy), column + dx);
                    cell.add(pdk::MET2, track.union(&Rect::new(column, track.y0, column, track.y1)));
                    drops.push(Drop {
                        net: net.clone(),
                        x: column,
                        y: track.centre_y(),
                        landing: true,
                    });
                    taken.push(column);
                }
                x = last + dx + GAP;
            }
            "ladders" => {
                let (upper_ladder, lower_ladder) = (take("cdn_p")?, take("cdn_n")?);
                let (ux, uy) = place(&mut cell, upper_ladder, x, top - upper_ladder.extent.height());
                let lower_top = top - upper_ladder.extent.height() - GAP;
                let (lx, ly) = place(&mut cell, lower_ladder, x, lower_top - lower_ladder.extent.height());
                free.push((upper_ladder, ux, uy));
                free.push((lower_ladder, lx, ly));
                x += upper_ladder.extent.width().max(lower_ladder.extent.width()) + GAP;
            }
            _ => {
                let part = take(name)?;
                let columns = |x: i32| -> Vec<i32> {
                    part.pins
                        .iter()
                        .map(|(_, _, r)| r.centre_x() + x - part.extent.x0)
                        .collect()
                };
                while !clear(&columns(x), &taken) {
                    x += NUDGE;
                }
                let (dx, dy) = place(&mut cell, part, x, top - part.extent.height());
                drops.extend(column_drops(circuit, part, dx, dy, true)?);
                taken.extend(columns(x));
                x += part.extent.width() + GAP;
            }
        }
    }

    // LADDER RAILS
    // Each metal 2 rail of a ladder takes a drop of its own, where no other drop stands.
    for (part, dx, dy) in free {
        let mut x = part.extent.x0 + dx + GAP;
        for (net, layer, rect) in &part.pins {
            if *layer != pdk::MET2 {
                return Err(Error::Layout(format!(
                    "{}: pin {net} of {} is not a metal 2 rail",
                    circuit.name, part.instance
                )));
            }
            while !clear(&[x], &taken) {
                x += pdk::MANUFACTURING_GRID * 20;
            }
            if x + GAP > part.extent.x1 + dx {
                return Err(Error::Layout(format!(
                    "{}: the rails of {} find no room for their drops",
                    circuit.name, part.instance
                )));
            }
            drops.push(Drop {
                net: net.clone(),
                x,
                y: rect.centre_y() + dy,
                landing: true,
            });
            taken.push(x);
        }
    }

    for instance in &circuit.instances {
        if !cell.placements.iter().any(|p| p.instance == instance.name) {
            return Err(Error::Layout(format!("{}: {} is not placed", circuit.name, instance.name)));
        }
    }
    channel::route(&mut cell, &channel, &drops, &circuit.ports, 0)?;
    library.cells.push(cell);
    let extent = library.bounding_box(NAME)?;
    let mut cell = library.cells.pop().unwrap();
    cell.add(pdk::BOUNDARY, extent);
    cell.shift(-extent.x0, -extent.y0);
    library.cells.push(cell);
    Ok(library)
}

/// A drop from each pin column of a cell placed at (dx, dy), from the top
/// of a cell below the channel or the bottom of one above it. Each pin
/// must be a metal 3 column.
fn column_drops(circuit: &Circuit, part: &Placed, dx: i32, dy: i32, below: bool) -> Result<Vec<Drop>> {
    let mut drops = Vec::new();
    for (net, layer, rect) in &part.pins {
        if *layer != pdk::MET3 {
            return Err(Error::Layout(format!(
                "{}: {} has a pin that is not a metal 3 column",
                circuit.name, part.instance
            )));
        }
        drops.push(Drop {
            net: net.clone(),
            x: rect.centre_x() + dx,
            y: if below { rect.y1 } else { rect.y0 } + dy,
            landing: false,
        });
    }
    Ok(drops)
}

// X RESISTOR LAYOUT
/// Between the metal 1 jogs that join the segments of rx to their units,
/// and from the stack's other metal to the first of them.
const JOG_PITCH: i32 = 2 * STRIP_METAL;

/// The resistor block with the units of rx below it, not yet placed.
struct Stack {
    cell: Cell,
    subcells: Vec<Cell>,
    /// Each track that leaves for the channel, not yet drawn out, with its
    /// net and the x of its drop.
    tracks: Vec<(String, Rect, i32)>,
    outer: Rect,
}

/// The resistor block, and below it the two units of rx in a row of their
/// own with dummies and a p-tap ring, drawn from the ladder's own unit
/// cell so that they match its units. The track of each rx segment's free
/// end and that of its unit's source are joined on metal 1 to the right of
/// both, and the jog carries the label of rx_p or rx_n. The other tracks
/// of the units and those below the resistors drop to the channel on the
/// left, and those above the resistors on the right. On each side a track
/// lower down drops further out, so that no drop crosses another.
fn x_resistor(circuit: &Circuit) -> Result<Stack> {
    let segments = resistors(circuit)?;
    let resistors = resistor::draw_block(NAME, "resistors", &segments)?;
    let units = HALVES
        .iter()
        .map(|half| floorplan::row_device(circuit, &format!("{RX_UNIT}_{half}"), Polarity::N, "vss"))
        .collect::<Result<Vec<_>>>()?;
    let group = Group {
        name: format!("{RX_UNIT}s"),
        polarity: Polarity::N,
        body: "vss".into(),
        rows: vec![units],
    };
    let mut drawn = group::draw(cdn::NAME, &group)?;

    // UNITS BELOW THE RESISTORS
    // Tracks below the resistors and all those of the units drop on the
    // left, and the row starts under the outermost drop.
    let ends = HALVES.map(|half| format!("rx_{half}"));
    let leaving = |list: &[(String, Rect)]| -> Vec<(String, Rect)> {
        list.iter().filter(|(net, _)| !ends.contains(net)).cloned().collect()
    };
    let (mut left, right): (Vec<_>, Vec<_>) = leaving(&resistors.tracks).into_iter().partition(|(_, t)| t.y1 < 0);
    let outermost = resistors.outer.x0 - (left.len() + leaving(&drawn.tracks).len()) as i32 * DROP_PITCH;
    let (dx, dy) = (
        outermost - DROP / 2 - drawn.outer.x0,
        resistors.outer.y0 - GAP - drawn.outer.y1,
    );
    drawn.cell.shift(dx, dy);
    let mut cell = resistors.cell;
    cell.shapes.extend(drawn.cell.shapes);
    cell.placements.extend(drawn.cell.placements);
    let unit_tracks: Vec<(String, Rect)> = drawn
        .tracks
        .into_iter()
        .map(|(net, t)| (net, t.moved(dx, dy)))
        .collect();
    let mut outer = resistors.outer.union(&drawn.outer.moved(dx, dy));
    left.extend(leaving(&unit_tracks));
    let mut tracks = drop_columns(left, resistors.outer.x0, -1);
    tracks.extend(drop_columns(right, resistors.outer.x1, 1));

    // JOGS
    let track_of = |list: &[(String, Rect)], net: &str| -> Result<Rect> {
        let found: Vec<Rect> = list.iter().filter(|(n, _)| n == net).map(|(_, t)| *t).collect();
        match found.as_slice() {
            [track] => Ok(*track),
            _ => Err(Error::Layout(format!(
                "{NAME}: {net} has {} tracks, not one",
                found.len()
            ))),
        }
    };
    let beyond = tracks.iter().fold(outer.x1, |a, (_, _, column)| a.max(*column));
    let reach = rule::VIA / 2 + rule::MET2_ENCLOSE_VIA_END;
    for (k, net) in ends.iter().enumerate() {
        let upper = track_of(&resistors.tracks, net)?;
        let lower = track_of(&unit_tracks, net)?;
        let x = beyond + (k as i32 + 1) * JOG_PITCH;
        for track in [upper, lower] {
            cell.add(
                pdk::MET2,
                track.union(&Rect::new(x - reach, track.y0, x + reach, track.y1)),
            );
        }
        let top_via = Rect::centred(x, upper.centre_y(), rule::VIA, rule::VIA);
        cell.add(pdk::VIA, top_via);
        let vias = spread(
            lower.y0 + rule::MET2_ENCLOSE_VIA,
            lower.y1 - rule::MET2_ENCLOSE_VIA,
            rule::VIA,
            rule::VIA_SPACE,
        );
        for y in &vias {
            cell.add(
                pdk::VIA,
                Rect::new(x - rule::VIA / 2, *y, x - rule::VIA / 2 + rule::VIA, y + rule::VIA),
            );
        }
        let jog = Rect::new(
            x - STRIP_METAL / 2,
            vias[0] - rule::MET1_ENCLOSE_VIA_END,
            x - STRIP_METAL / 2 + STRIP_METAL,
            top_via.y1 + rule::MET1_ENCLOSE_VIA_END,
        );
        cell.add(pdk::MET1, jog);
        // The benches probe rx_p and rx_n, so an extraction must keep their names.
        cell.labels.push(Label {
            net: net.clone(),
            layer: pdk::MET1,
            x: jog.centre_x(),
            y: jog.centre_y(),
        });
        outer = outer.union(&jog.grow(reach));
    }

    let mut subcells = resistors.subcells;
    subcells.extend(drawn.subcells);
    Ok(Stack {
        cell,
        subcells,
        tracks,
        outer,
    })
}

/// The x of a drop for each track, one pitch further out from `edge` on
/// `side` for each track lower down.
fn drop_columns(mut tracks: Vec<(String, Rect)>, edge: i32, side: i32) -> Vec<(String, Rect, i32)> {
    tracks.sort_by_key(|(_, track)| -track.centre_y());
    tracks
        .into_iter()
        .enumerate()
        .map(|(k, (net, track))| (net, track, edge + side * (k as i32 + 1) * DROP_PITCH))
        .collect()
}

/// rx between the rs of the two polarities, all of one width and upright,
/// with its segments joined at rx_middle.
fn resistors(circuit: &Circuit) -> Result<Vec<Segment>> {
    let rx = HALVES.map(|half| format!("{RX_SEGMENT}_{half}"));
    ["rs_p", &rx[0], &rx[1], "rs_n"]
        .iter()
        .map(|name| {
            let found = circuit
                .instance(name)
                .ok_or_else(|| Error::Layout(format!("{}: no resistor {name} to place", circuit.name)))?;
            match found.part {
                Part::Device(device @ Device::ResHighPo(_)) => Ok(Segment {
                    instance: name.to_string(),
                    device,
                    nets: [found.nets[0].clone(), found.nets[1].clone()],
                }),
                _ => Err(Error::Layout(format!("{}: {name} is not a res_high_po", circuit.name))),
            }
        })
        .collect()
}

/// Adds the cells of a placed cell's library. Its top cell keeps its pins
/// only as metal, so that the block's labels alone name nets. A cell that
/// two libraries hold must be the same in both.
fn merge(into: &mut Library, from: Library, part: &str) -> Result<()> {
    for mut cell in from.cells {
        if cell.name == part {
            cell.pins.clear();
            cell.labels.clear();
        }
        match into.cell(&cell.name) {
            Some(held) if *held == cell => {}
            Some(_) => return Err(Error::Layout(format!("{NAME}: two cells named {} differ", cell.name))),
            None => into.cells.push(cell),
        }
    }
    Ok(())
}
