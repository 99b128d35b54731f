use crate::build::{CellKind, Drawing, Subcells};
use crate::circuit::Circuit;
use crate::device::Device;
use crate::error::Result;
use crate::layout::floorplan::{self, GroupPlan};
use crate::layout::Library;
use crate::lef::PortKind;

pub const NAME: &str = "inverter";
pub const PORTS: [&str; 4] = ["a", "y", "vdd", "vss"];

pub const CELL: CellKind = CellKind {
    name: NAME,
    drawing: Some(Drawing { port_kind, draw }),
};

pub fn circuit(nfet: Device, pfet: Device) -> Circuit {
    let mut circuit = Circuit::new(NAME, &PORTS);
    circuit.add_device("n", nfet, &["y", "a", "vss", "vss"]);
    circuit.add_device("p", pfet, &["y", "a", "vdd", "vdd"]);
    circuit
}

// PORTS
fn port_kind(port: &str) -> PortKind {
    match port {
        "a" => PortKind::Input,
        "y" => PortKind::Output,
        "vdd" => PortKind::Power,
        _ => PortKind::Ground,
    }
}

// LAYOUT
fn draw(circuit: &Circuit, _: &Subcells) -> Result<Library> {
    floorplan::draw(
        circuit,
        &[GroupPlan::nmos("n", &[&["n"]]), GroupPlan::pmos("p", "vdd", &[&["p"]])],
    )
}
