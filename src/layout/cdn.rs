use super::row::{self, RowDevice};
use super::{ring, Library, Rect};
use crate::cdn;
use crate::circuit::{Circuit, Part};
use crate::device::Device;
use crate::error::{Error, Result};
use crate::pdk::{self, rule};

/// Left to right: the termination, then each leg from the LSB with its
/// upper unit between its two switches, and the series units between legs.
pub const ORDER: [&str; 13] = [
    "term_lower",
    "term_upper",
    "leg0_o1",
    "leg0_upper",
    "leg0_o2",
    "series1",
    "leg1_o1",
    "leg1_upper",
    "leg1_o2",
    "series2",
    "leg2_o1",
    "leg2_upper",
    "leg2_o2",
];

const RING_CLEARANCE: i32 = 700;

pub fn draw(circuit: &Circuit) -> Result<Library> {
    let mut devices = Vec::new();
    for name in ORDER {
        let instance = circuit
            .instance(name)
            .ok_or_else(|| Error::Layout(format!("{}: no instance {name} to place", circuit.name)))?;
        let Part::Device(Device::Nfet01v8(fet)) = &instance.part else {
            return Err(Error::Layout(format!("{}: {name} is not an nfet_01v8", circuit.name)));
        };
        if instance.nets[3] != "vss" {
            return Err(Error::Layout(format!(
                "{}: {name} has its body on {}, not the ring",
                circuit.name, instance.nets[3]
            )));
        }
        devices.push(RowDevice {
            instance: name.into(),
            mos: fet.0,
            drain: instance.nets[0].clone(),
            gate: instance.nets[1].clone(),
            source: instance.nets[2].clone(),
        });
    }
    if circuit.instances.len() != ORDER.len() {
        return Err(Error::Layout(format!(
            "{}: {} instances, {} placed",
            circuit.name,
            circuit.instances.len(),
            ORDER.len()
        )));
    }

    let row = row::draw(cdn::NAME, cdn::NAME, &devices, "vss")?;
    let mut cell = row.cell;

    // GUARD RING
    let guard = ring::draw_ptap(&mut cell, row.content.grow(RING_CLEARANCE));
    let edge = guard.outer.grow(rule::IMPLANT_ENCLOSE_DIFF);

    // TRACKS AND PINS
    for tracks in [&row.lower_tracks, &row.upper_tracks] {
        for (net, track) in tracks {
            if circuit.ports.contains(net) {
                cell.pin(net, pdk::MET2, Rect::new(edge.x0, track.y0, edge.x1, track.y1));
            } else {
                cell.add(pdk::MET2, *track);
            }
        }
    }
    for track in [&row.lower_tracks["vss"], &row.upper_tracks["vss"]] {
        for side in &guard.metal[..2] {
            cell.add(
                pdk::VIA,
                Rect::centred(side.centre_x(), track.centre_y(), rule::VIA, rule::VIA),
            );
        }
    }
    for port in &circuit.ports {
        if !cell.pins.iter().any(|p| &p.net == port) {
            return Err(Error::Layout(format!("{}: port {port} has no track", circuit.name)));
        }
    }
    cell.add(pdk::BOUNDARY, edge);
    cell.shift(-edge.x0, -edge.y0);

    let mut library = Library { cells: row.subcells };
    library.cells.push(cell);
    Ok(library)
}
