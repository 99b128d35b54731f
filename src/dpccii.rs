use std::collections::BTreeMap;

use crate::build::{CellKind, Drawing, Subcells};
use crate::cells::{bias, cdn, cmfb, inverter};
use crate::circuit::{Circuit, Instance, Part};
use crate::device::Device;
use crate::error::{Error, Result};
use crate::layout::channel::{self, Channel, Drop, DROP_PITCH};
use crate::layout::resistor::{self, Segment};
use crate::layout::{Cell, Library, Placement, Rect};
use crate::lef;
use crate::pdk;

pub const NAME: &str = "dpccii";
pub const PORTS: [&str; 13] = [
    "yp", "yn", "xp", "xn", "zp", "zn", "c2", "c1", "c0", "vcm", "ibias", "vdd", "vss",
];
pub const HALVES: [&str; 2] = ["p", "n"];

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
/// inverters. Both ladders return their o2 current to vcm.
pub fn block(rx: Device, rs: Device) -> Circuit {
    let mut circuit = Circuit::new(NAME, &PORTS);
    let lines = ["ibias", "vbnc", "vbp", "vbpc", "vdd", "vss"];
    place(&mut circuit, "bias", bias::NAME, &lines);
    let mut ccii_in = vec!["yp", "yn", "xp", "xn", "xp", "xn", "zin_p", "zin_n"];
    ccii_in.extend(lines);
    place(&mut circuit, "ccii_in", "ccii_in", &ccii_in);
    circuit.add_device("rx", rx, &["xp", "xn", "vss"]);
    for half in HALVES {
        let (z, ladder, o1) = (format!("zin_{half}"), format!("ladder_{half}"), format!("o1{half}"));
        circuit.add_device(&format!("rs_{half}"), rs, &[&z, &ladder, "vss"]);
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

/// The CCIIs stand in the upper row, and the resistors, the CMFB, the two
/// ladders one above the other, the bias and the inverters in the lower
/// row. The resistors stand at the left edge beside the ports' pins, so
/// that the X pins meet the tracks of rx where its current runs. Every net has a metal 2 track in the channel between the rows,
/// which the pin columns of the cells reach on metal 3, and each port's
/// track ends in its pin at the block's left edge.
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
    let mut nets: Vec<String> = circuit.ports.clone();
    for instance in &circuit.instances {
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
                let segments = resistors(circuit)?;
                let drawn = resistor::draw_block(NAME, "resistors", &segments)?;
                let (lower, upper_tracks): (Vec<_>, Vec<_>) = drawn.tracks.iter().partition(|(_, t)| t.y1 < 0);
                let left = x + (lower.len() as i32) * DROP_PITCH + GAP;
                let (dx, dy) = (left - drawn.outer.x0, top - drawn.outer.y1);
                let mut block = drawn.cell;
                block.shift(dx, dy);
                cell.shapes.extend(block.shapes);
                cell.placements.extend(block.placements);
                merge(&mut library, Library { cells: drawn.subcells }, "resistors")?;
                let outer = drawn.outer.moved(dx, dy);
                // Tracks below the block run out to the left and those above it to the right, so that no drop crosses another.
                for (side, tracks) in [(-1, &lower), (1, &upper_tracks)] {
                    for (k, (net, track)) in tracks.iter().enumerate() {
                        let track = track.moved(dx, dy);
                        let reach = (k as i32 + 1) * DROP_PITCH;
                        let x = if side < 0 { outer.x0 - reach } else { outer.x1 + reach };
                        cell.add(pdk::MET2, track.union(&Rect::new(x, track.y0, x, track.y1)));
                        drops.push(Drop {
                            net: net.clone(),
                            x,
                            y: track.centre_y(),
                            landing: true,
                        });
                        taken.push(x);
                    }
                }
                x = outer.x1 + (upper_tracks.len() as i32) * DROP_PITCH + GAP;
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

/// rx between the rs of the two polarities, all of one width and upright.
fn resistors(circuit: &Circuit) -> Result<Vec<Segment>> {
    ["rs_p", "rx", "rs_n"]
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
