use crate::build::{CellKind, Drawing, Subcells};
use crate::circuit::Circuit;
use crate::device::Device;
use crate::dpccii::HALVES;
use crate::error::Result;
use crate::layout::floorplan::{self, GroupPlan};
use crate::layout::Library;
use crate::lef;

pub const NAME: &str = "cmfb";
pub const PORTS: [&str; 6] = ["zp", "zn", "vcm", "vbp", "vdd", "vss"];

pub const CELL: CellKind = CellKind {
    name: NAME,
    drawing: Some(Drawing {
        port_kind: lef::analog_port,
        draw,
    }),
};

/// Kit devices of the Z common-mode loop.
#[derive(Clone, Debug, PartialEq)]
pub struct CmfbDevices {
    pub tail: Device,
    pub pair: Device,
    pub load: Device,
    pub correction: Device,
    pub standing: Device,
    pub compensation: Device,
}

/// An error amplifier at Z: two PMOS pairs compare zp and zn with vcm, the
/// Z sides into an NMOS diode and the vcm sides into its mirror. The
/// mirror's node drives an equal correction sink at each Z against a
/// standing PMOS source, so a rising Z common mode pulls both Z down, and
/// a Miller capacitor across each sink sets the loop's bandwidth.
pub fn circuit(devices: &CmfbDevices) -> Circuit {
    let mut circuit = Circuit::new(NAME, &PORTS);
    for half in HALVES {
        let (z, tail) = (format!("z{half}"), format!("tail_{half}"));
        circuit.add_device(&format!("tail_{half}"), devices.tail, &[&tail, "vbp", "vdd", "vdd"]);
        circuit.add_device(&format!("sense_{half}"), devices.pair, &["sense", &z, &tail, &tail]);
        circuit.add_device(
            &format!("reference_{half}"),
            devices.pair,
            &["control", "vcm", &tail, &tail],
        );
        circuit.add_device(
            &format!("correction_{half}"),
            devices.correction,
            &[&z, "control", "vss", "vss"],
        );
        circuit.add_device(
            &format!("standing_{half}"),
            devices.standing,
            &[&z, "vbp", "vdd", "vdd"],
        );
        circuit.add_device(&format!("compensation_{half}"), devices.compensation, &["control", &z]);
    }
    circuit.add_device("diode", devices.load, &["sense", "sense", "vss", "vss"]);
    circuit.add_device("mirror", devices.load, &["control", "sense", "vss", "vss"]);
    circuit
}

// LAYOUT
/// The sinks with the diode and its mirror between them, each pair in the
/// n-well of its own tail, and each standing source in a row with its tail.
fn draw(circuit: &Circuit, _: &Subcells) -> Result<Library> {
    floorplan::draw(
        circuit,
        &[
            GroupPlan::nmos("n", &[&["correction_p", "diode", "mirror", "correction_n"]]),
            GroupPlan::pmos("pair_p", "tail_p", &[&["sense_p", "reference_p"]]),
            GroupPlan::pmos("pair_n", "tail_n", &[&["sense_n", "reference_n"]]),
            GroupPlan::pmos("p", "vdd", &[&["tail_p", "standing_p"], &["tail_n", "standing_n"]]),
        ],
    )
}
