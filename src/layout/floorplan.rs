use std::collections::BTreeMap;

use super::group::{self, Group};
use super::mim;
use super::mos::Polarity;
use super::row::RowDevice;
use super::{Cell, Library, Placement, Rect};
use crate::circuit::{Circuit, Part};
use crate::device::{CapMimM3, Device};
use crate::error::{Error, Result};
use crate::pdk::{self, rule};

/// A group of a cell by instance names, its rows from the bottom up.
pub struct GroupPlan<'a> {
    pub name: &'a str,
    pub polarity: Polarity,
    pub body: &'a str,
    pub rows: &'a [&'a [&'a str]],
}

impl<'a> GroupPlan<'a> {
    /// NMOS in a p-tap ring on vss.
    pub fn nmos(name: &'a str, rows: &'a [&'a [&'a str]]) -> Self {
        GroupPlan {
            name,
            polarity: Polarity::N,
            body: "vss",
            rows,
        }
    }

    /// PMOS in the n-well of `body` with its n-tap ring.
    pub fn pmos(name: &'a str, body: &'a str, rows: &'a [&'a [&'a str]]) -> Self {
        GroupPlan {
            name,
            polarity: Polarity::P,
            body,
            rows,
        }
    }
}

const GROUP_SPACE: i32 = 1500;
const BANK_SPACE: i32 = 1000;
/// Metal 3 column of a net, and the pitch of the columns.
pub const COLUMN: i32 = 400;
const COLUMN_PITCH: i32 = COLUMN + 400;
const SHORTEST_COLUMN: i32 = 700;
/// Metal 2 landing of a via2, with the end enclosure on every side.
const PAD: i32 = rule::VIA2 + 2 * rule::MET2_ENCLOSE_VIA2_END;
/// From the last column to a capacitor's landing, and between capacitors.
const CAPACITOR_SPACE: i32 = 2000;

/// A cell of transistor groups stacked from the bottom, left-aligned, with
/// a bank of metal 3 columns to their right, one for each port and for each
/// net that two tracks or a capacitor share, and the MIM capacitors in a
/// column to the right of the bank. Every track runs on metal 2 to its
/// net's column, the capacitors reach theirs on metal 4, and each port's
/// column spans the cell's height as its pin.
pub fn draw(circuit: &Circuit, plans: &[GroupPlan]) -> Result<Library> {
    let name = circuit.name.as_str();
    let mut placed: BTreeMap<&str, usize> = BTreeMap::new();
    let mut groups = Vec::new();
    for plan in plans {
        let mut rows = Vec::new();
        for instances in plan.rows {
            let mut row = Vec::new();
            for instance in *instances {
                row.push(row_device(circuit, instance, plan.polarity, plan.body)?);
                *placed.entry(instance).or_default() += 1;
            }
            rows.push(row);
        }
        groups.push(Group {
            name: plan.name.into(),
            polarity: plan.polarity,
            body: plan.body.into(),
            rows,
        });
    }
    let mut capacitors: Vec<(&str, CapMimM3, &str, &str)> = Vec::new();
    for instance in &circuit.instances {
        if let Part::Device(Device::CapMimM3(cap)) = &instance.part {
            capacitors.push((&instance.name, *cap, &instance.nets[0], &instance.nets[1]));
            *placed.entry(&instance.name).or_default() += 1;
        }
    }
    for instance in &circuit.instances {
        match placed.get(instance.name.as_str()) {
            Some(1) => {}
            Some(_) => return Err(Error::Layout(format!("{name}: {} is placed twice", instance.name))),
            None => return Err(Error::Layout(format!("{name}: {} is not placed", instance.name))),
        }
    }

    // GROUPS
    let mut cell = Cell::new(name);
    let mut subcells: Vec<Cell> = Vec::new();
    let mut tracks: Vec<(String, Rect)> = Vec::new();
    let mut top = 0;
    let mut right = 0;
    for group in &groups {
        let mut drawn = group::draw(name, group)?;
        let (dx, dy) = (-drawn.outer.x0, top - drawn.outer.y0);
        drawn.cell.shift(dx, dy);
        cell.shapes.extend(drawn.cell.shapes);
        cell.placements.extend(drawn.cell.placements);
        for sub in drawn.subcells {
            if !subcells.iter().any(|c| c.name == sub.name) {
                subcells.push(sub);
            }
        }
        tracks.extend(drawn.tracks.into_iter().map(|(net, t)| (net, t.moved(dx, dy))));
        let outer = drawn.outer.moved(dx, dy);
        top = outer.y1 + GROUP_SPACE;
        right = right.max(outer.x1);
    }

    // BANK
    let mut columns: Vec<String> = circuit.ports.clone();
    for (net, _) in &tracks {
        let shared = tracks.iter().filter(|(other, _)| other == net).count() > 1;
        if shared && !columns.contains(net) {
            columns.push(net.clone());
        }
    }
    for (_, _, top_net, bottom_net) in &capacitors {
        for net in [top_net, bottom_net] {
            if !columns.iter().any(|c| c == net) {
                columns.push(net.to_string());
            }
        }
    }
    let bank = right + BANK_SPACE;
    let column_x: BTreeMap<&str, i32> = columns
        .iter()
        .enumerate()
        .map(|(k, net)| (net.as_str(), bank + COLUMN / 2 + k as i32 * COLUMN_PITCH))
        .collect();
    let bank_right = bank + (columns.len() as i32 - 1) * COLUMN_PITCH + COLUMN;
    let mut landings: BTreeMap<&str, Vec<i32>> = BTreeMap::new();
    for (net, track) in &tracks {
        let Some(&x) = column_x.get(net.as_str()) else {
            cell.add(pdk::MET2, *track);
            continue;
        };
        let y = track.centre_y();
        cell.add(pdk::MET2, Rect::new(track.x0, track.y0, x + PAD / 2, track.y1));
        cell.add(pdk::MET2, Rect::centred(x, y, PAD, PAD));
        cell.add(pdk::VIA2, Rect::centred(x, y, rule::VIA2, rule::VIA2));
        landings.entry(net).or_default().push(y);
    }

    // CAPACITORS
    let mut y = 0;
    for (instance, cap, top_net, bottom_net) in &capacitors {
        let cell_name = format!("{name}_mim_w{}_l{}", size(cap.w), size(cap.l));
        let (mim_cell, terminals) = mim::draw(&cell_name, cap)?;
        let extent = Library {
            cells: vec![mim_cell.clone()],
        }
        .bounding_box(&cell_name)?;
        let (dx, dy) = (bank_right + CAPACITOR_SPACE - extent.x0, y - extent.y0);
        cell.placements.push(Placement {
            cell: cell_name.clone(),
            instance: instance.to_string(),
            x: dx,
            y: dy,
        });
        if !subcells.iter().any(|c| c.name == cell_name) {
            subcells.push(mim_cell);
        }
        for (stub, net) in [(terminals.top, top_net), (terminals.bottom, bottom_net)] {
            let stub = stub.moved(dx, dy);
            let x = column_x[*net];
            cell.add(pdk::MET4, Rect::new(x - mim::WIRE / 2, stub.y0, stub.x0, stub.y1));
            cell.add(pdk::VIA3, Rect::centred(x, stub.centre_y(), rule::VIA3, rule::VIA3));
            landings.entry(net).or_default().push(stub.centre_y());
        }
        y += extent.height() + CAPACITOR_SPACE;
    }

    // COLUMNS AND PINS
    let mut library = Library { cells: subcells };
    library.cells.push(cell);
    let extent = library.bounding_box(name)?;
    let mut cell = library.cells.pop().unwrap();
    for net in &columns {
        let x = column_x[net.as_str()] - COLUMN / 2;
        let ys = landings
            .get(net.as_str())
            .ok_or_else(|| Error::Layout(format!("{name}: net {net} reaches no track or capacitor")))?;
        if circuit.ports.contains(net) {
            cell.pin(net, pdk::MET3, Rect::new(x, extent.y0, x + COLUMN, extent.y1));
        } else {
            let low = ys.iter().min().unwrap() - PAD / 2;
            let high = (ys.iter().max().unwrap() + PAD / 2).max(low + SHORTEST_COLUMN);
            cell.add(pdk::MET3, Rect::new(x, low, x + COLUMN, high));
        }
    }
    cell.add(pdk::BOUNDARY, extent);
    cell.shift(-extent.x0, -extent.y0);
    library.cells.push(cell);
    Ok(library)
}

fn size(value: f64) -> String {
    crate::device::number(value).replace('.', "p")
}

/// The transistor of `instance`, which must be of the group's polarity
/// and have its body on the group's ring.
pub fn row_device(circuit: &Circuit, instance: &str, polarity: Polarity, body: &str) -> Result<RowDevice> {
    let name = &circuit.name;
    let found = circuit
        .instance(instance)
        .ok_or_else(|| Error::Layout(format!("{name}: no instance {instance} to place")))?;
    let mos = match (&found.part, polarity) {
        (Part::Device(Device::Nfet01v8(fet)), Polarity::N) => fet.0,
        (Part::Device(Device::Pfet01v8(fet)), Polarity::P) => fet.0,
        _ => {
            let kind = match polarity {
                Polarity::N => "nfet_01v8",
                Polarity::P => "pfet_01v8",
            };
            return Err(Error::Layout(format!("{name}: {instance} is not an {kind}")));
        }
    };
    if mos.multiplier != 1 {
        return Err(Error::Layout(format!(
            "{name}: {instance} has a multiplier, which is not drawn as copies yet"
        )));
    }
    if found.nets[3] != body {
        return Err(Error::Layout(format!(
            "{name}: {instance} has its body on {}, not on the ring's {body}",
            found.nets[3]
        )));
    }
    Ok(RowDevice {
        instance: instance.into(),
        mos,
        drain: found.nets[0].clone(),
        gate: found.nets[1].clone(),
        source: found.nets[2].clone(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::{Nfet01v8, Pfet01v8};

    fn inverter() -> Circuit {
        let mut circuit = Circuit::new("cell", &["a", "y", "vdd", "vss"]);
        let n = Device::Nfet01v8(Nfet01v8::new(1.0, 0.15, 1, 1).unwrap());
        let p = Device::Pfet01v8(Pfet01v8::new(2.0, 0.15, 1, 1).unwrap());
        circuit.add_device("n", n, &["y", "a", "vss", "vss"]);
        circuit.add_device("p", p, &["y", "a", "vdd", "vdd"]);
        circuit
    }

    fn plan<'a>(n_rows: &'a [&'a [&'a str]], p_rows: &'a [&'a [&'a str]], p_body: &'a str) -> [GroupPlan<'a>; 2] {
        [GroupPlan::nmos("n", n_rows), GroupPlan::pmos("p", p_body, p_rows)]
    }

    #[test]
    fn every_port_is_a_full_height_pin() {
        let library = draw(&inverter(), &plan(&[&["n"]], &[&["p"]], "vdd")).unwrap();
        let top = library.cells.last().unwrap();
        let height = library.bounding_box("cell").unwrap().height();
        for port in ["a", "y", "vdd", "vss"] {
            let pin = top.pins.iter().find(|p| p.net == port).unwrap();
            assert_eq!((pin.layer, pin.rect.height()), (pdk::MET3, height), "{port}");
        }
    }

    #[test]
    fn an_instance_left_out_or_placed_twice_fails() {
        let error = draw(&inverter(), &plan(&[&["n"]], &[], "vdd")).unwrap_err().to_string();
        assert!(error.contains("cell: p is not placed"), "{error}");
        let error = draw(&inverter(), &plan(&[&["n", "n"]], &[&["p"]], "vdd"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("cell: n is placed twice"), "{error}");
        let error = draw(&inverter(), &plan(&[&["n", "m"]], &[&["p"]], "vdd"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("no instance m"), "{error}");
    }

    #[test]
    fn wrong_polarity_or_body_fails() {
        let error = draw(&inverter(), &plan(&[&["p"]], &[&["n"]], "vdd"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("p is not an nfet_01v8"), "{error}");
        let error = draw(&inverter(), &plan(&[&["n"]], &[&["p"]], "tail"))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("p has its body on vdd, not on the ring's tail"),
            "{error}"
        );
    }
}
