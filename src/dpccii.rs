use crate::build::CellKind;
use crate::cells::{bias, cdn, cmfb, inverter};
use crate::circuit::{Circuit, Instance, Part};
use crate::device::Device;

pub const NAME: &str = "dpccii";
pub const PORTS: [&str; 13] = [
    "yp", "yn", "xp", "xn", "zp", "zn", "c2", "c1", "c0", "vcm", "ibias", "vdd", "vss",
];
pub const HALVES: [&str; 2] = ["p", "n"];

// CELL WITHOUT A LAYOUT YET
pub const CELL: CellKind = CellKind {
    name: NAME,
    drawing: None,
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
