use std::collections::BTreeSet;

use crate::build::{CellKind, Drawing, Subcells};
use crate::circuit::Circuit;
use crate::device::{Device, Nfet01v8};
use crate::error::{Error, Result};
use crate::layout::floorplan;
use crate::layout::group::RING_CLEARANCE;
use crate::layout::mos::Polarity;
use crate::layout::row;
use crate::layout::{ring, Library, Rect};
use crate::lef::PortKind;
use crate::pdk::{self, rule};

pub const NAME: &str = "cdn";
pub const PORTS: [&str; 11] = ["in", "o1", "o2", "c2", "c1", "c0", "cb2", "cb1", "cb0", "vdd", "vss"];
pub const BITS: usize = 3;

pub const CELL: CellKind = CellKind {
    name: NAME,
    drawing: Some(Drawing { port_kind, draw }),
};

/// Instance of the series unit between the input node and the next node down.
pub const INPUT_SERIES: &str = "series2";

/// The ladder of Bult and Geelen from one unit device. Node 2 is the input;
/// each node feeds a leg of two units and, below node 0, the termination.
pub fn circuit(unit: Nfet01v8) -> Circuit {
    let device = Device::Nfet01v8(unit);
    let mut cdn = Circuit::new(NAME, &PORTS);
    let node = |bit: usize| {
        if bit == BITS - 1 {
            "in".to_string()
        } else {
            format!("node{bit}")
        }
    };

    for bit in (0..BITS).rev() {
        let top = node(bit);
        let leg = format!("leg{bit}");
        let code = format!("c{bit}");
        let complement = format!("cb{bit}");
        if bit > 0 {
            cdn.add_device(&format!("series{bit}"), device, &[&top, "vdd", &node(bit - 1), "vss"]);
        }
        cdn.add_device(&format!("leg{bit}_upper"), device, &[&top, "vdd", &leg, "vss"]);
        cdn.add_device(&format!("leg{bit}_o1"), device, &["o1", &code, &leg, "vss"]);
        cdn.add_device(&format!("leg{bit}_o2"), device, &["o2", &complement, &leg, "vss"]);
    }
    cdn.add_device("term_upper", device, &[&node(0), "vdd", "term", "vss"]);
    cdn.add_device("term_lower", device, &["o2", "vdd", "term", "vss"]);
    cdn
}

/// Gate nets that conduct at a code: vdd and, per bit, c or cb.
pub fn on_nets(code: u8) -> BTreeSet<String> {
    let mut on: BTreeSet<String> = ["vdd".to_string()].into();
    for bit in 0..BITS {
        if code >> bit & 1 == 1 {
            on.insert(format!("c{bit}"));
        } else {
            on.insert(format!("cb{bit}"));
        }
    }
    on
}

/// alpha of the ladder with every conducting unit an ideal conductance.
pub fn ideal_alpha(circuit: &Circuit, code: u8) -> Result<f64> {
    let currents = crate::circuit::divide_current(circuit, "in", &["o1", "o2"], &on_nets(code))?;
    Ok(currents["o1"])
}

// PORTS
fn port_kind(port: &str) -> PortKind {
    match port {
        "vdd" => PortKind::Power,
        "vss" => PortKind::Ground,
        "in" | "o1" | "o2" => PortKind::Analog,
        _ => PortKind::Input,
    }
}

// LAYOUT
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

fn draw(circuit: &Circuit, _: &Subcells) -> Result<Library> {
    let devices = ORDER
        .iter()
        .map(|name| floorplan::row_device(circuit, name, Polarity::N, "vss"))
        .collect::<Result<Vec<_>>>()?;
    if circuit.instances.len() != ORDER.len() {
        return Err(Error::Layout(format!(
            "{}: {} instances, {} placed",
            circuit.name,
            circuit.instances.len(),
            ORDER.len()
        )));
    }

    let row = row::draw(NAME, NAME, Polarity::N, &devices, "vss")?;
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

// TRANSISTOR-LEVEL DIVISION
/// The bench that signoff runs on the extracted cell, run here on the schematic.
const DIVISION_BENCH: &str = include_str!("../../benches/cdn_division.sp");

/// I(o1)/I(in) at every code, with `in` fed by a current source and both
/// outputs held at the common mode, from one ngspice run of the division bench.
pub fn transistor_alpha(
    circuit: &Circuit,
    folder: &std::path::Path,
    corner: &str,
    temp: f64,
    vdd: f64,
) -> Result<Vec<f64>> {
    let number = crate::device::number;
    let setup = format!(
        "{}.temp {}\n.param vdd={}\n{}",
        crate::ngspice::models(corner)?,
        number(temp),
        number(vdd),
        crate::netlist::subcircuit(circuit)?
    );
    let deck = crate::ngspice::with_setup(DIVISION_BENCH, &setup);
    let text = crate::ngspice::run(folder, &format!("{}_division", circuit.name), &deck)?;
    let values = crate::ngspice::values(&text)?;
    (0..8)
        .map(|code| crate::ngspice::figure(&values, &format!("alpha_{code}")))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::Part;

    fn unit() -> Nfet01v8 {
        Nfet01v8::new(19.0, 1.0, 2, 1).unwrap()
    }

    #[test]
    fn thirteen_units_and_every_port_used() {
        let cdn = circuit(unit());
        assert_eq!(cdn.instances.len(), 13);
        cdn.check().unwrap();
    }

    #[test]
    fn ideal_ladder_divides_by_eight() {
        let cdn = circuit(unit());
        for code in 0..8u8 {
            let alpha = ideal_alpha(&cdn, code).unwrap();
            assert!(
                (alpha - code as f64 / 8.0).abs() < 1e-12,
                "code {code:03b}: alpha {alpha}"
            );
        }
    }

    #[test]
    fn input_resistance_is_one_unit() {
        // With o1 and o2 at ground and unit conductance W/L = 19, the input sits at 1/19 V per ampere.
        let cdn = circuit(unit());
        let mut with_probe = cdn.clone();
        with_probe.add_device("probe", Device::Nfet01v8(unit()), &["in", "vdd", "probe_node", "vss"]);
        let currents =
            crate::circuit::divide_current(&with_probe, "in", &["o1", "o2", "probe_node"], &on_nets(7)).unwrap();
        // the probe unit takes as much current as the ladder it parallels
        assert!((currents["probe_node"] - 0.5).abs() < 1e-12);
    }

    #[test]
    fn doubled_input_series_unit_gives_three_sevenths() {
        let mut cdn = circuit(unit());
        let series = cdn.instance_mut(INPUT_SERIES).unwrap();
        let Part::Device(Device::Nfet01v8(Nfet01v8(mos))) = &mut series.part else {
            panic!()
        };
        mos.w *= 2.0;
        let alpha = ideal_alpha(&cdn, 0b100).unwrap();
        assert!((alpha - 3.0 / 7.0).abs() < 1e-12, "alpha {alpha}");
    }
}
