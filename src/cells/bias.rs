use crate::build::{CellKind, Drawing, Subcells};
use crate::circuit::Circuit;
use crate::device::Device;
use crate::error::Result;
use crate::layout::floorplan::{self, GroupPlan};
use crate::layout::Library;
use crate::lef;

pub const NAME: &str = "bias";
pub const PORTS: [&str; 6] = ["ibias", "vbnc", "vbp", "vbpc", "vdd", "vss"];

pub const CELL: CellKind = CellKind {
    name: NAME,
    drawing: Some(Drawing {
        port_kind: lef::analog_port,
        draw,
    }),
};

/// Kit devices of the bias block.
#[derive(Clone, Debug, PartialEq)]
pub struct BiasDevices {
    pub reference: Device,
    pub feed_n: Device,
    pub diode_p: Device,
    pub feed_p: Device,
    pub diode_cascode_n: Device,
    pub diode_cascode_p: Device,
}

/// Every bias line from `ibias`. Each branch holds one diode and a current
/// source, so no branch stacks a PMOS diode on an NMOS diode.
pub fn circuit(devices: &BiasDevices) -> Circuit {
    let mut circuit = Circuit::new(NAME, &PORTS);
    circuit.add_device("reference", devices.reference, &["ibias", "ibias", "vss", "vss"]);
    circuit.add_device("feed_vbp", devices.feed_n, &["vbp", "ibias", "vss", "vss"]);
    circuit.add_device("diode_vbp", devices.diode_p, &["vbp", "vbp", "vdd", "vdd"]);
    circuit.add_device("feed_vbnc", devices.feed_p, &["vbnc", "vbp", "vdd", "vdd"]);
    circuit.add_device("diode_vbnc", devices.diode_cascode_n, &["vbnc", "vbnc", "vss", "vss"]);
    circuit.add_device("feed_vbpc", devices.feed_n, &["vbpc", "ibias", "vss", "vss"]);
    circuit.add_device("diode_vbpc", devices.diode_cascode_p, &["vbpc", "vbpc", "vdd", "vdd"]);
    circuit
}

// LAYOUT
/// The NMOS mirror with the reference between its two feeds, and the PMOS
/// diode beside the feed that mirrors it.
fn draw(circuit: &Circuit, _: &Subcells) -> Result<Library> {
    floorplan::draw(
        circuit,
        &[
            GroupPlan::nmos("n", &[&["feed_vbp", "reference", "feed_vbpc", "diode_vbnc"]]),
            GroupPlan::pmos("p", "vdd", &[&["diode_vbp", "feed_vbnc", "diode_vbpc"]]),
        ],
    )
}
