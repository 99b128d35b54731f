use crate::build::CellKind;
use crate::cells::{bias, cdn, cmfb, inverter};
use crate::circuit::{Circuit, Instance, Part};
use crate::device::Device;

pub const NAME: &str = "dpccii";
pub const PORTS: [&str; 13] = [
    "yp", "yn", "xp", "xn", "zp", "zn", "c2", "c1", "c0", "vcm", "ibias", "vdd", "vss",
];
/// xsp and xsn are the X sense inputs, which the block ties to X; a loop
/// bench breaks the follower loop there.
pub const CCII_PORTS: [&str; 14] = [
    "yp", "yn", "xp", "xn", "xsp", "xsn", "zp", "zn", "vbn", "vbnc", "vbp", "vbpc", "vdd", "vss",
];
pub const HALVES: [&str; 2] = ["p", "n"];

// CELLS WITHOUT A LAYOUT YET
pub const CELL: CellKind = CellKind {
    name: NAME,
    drawing: None,
};
pub const CCII_IN: CellKind = CellKind {
    name: "ccii_in",
    drawing: None,
};
/// ccii_out also stands alone, with the bias, for the loop bench.
pub const CCII_OUT: CellKind = CellKind {
    name: "ccii_out",
    drawing: None,
};

/// Kit devices of one CCII, the same for both halves.
#[derive(Clone, Debug, PartialEq)]
pub struct CciiDevices {
    pub tail: Device,
    pub pair: Device,
    pub fold: Device,
    pub cascode_n: Device,
    pub load: Device,
    pub cascode_p: Device,
    pub sink: Device,
    pub source: Device,
    pub source_cascode: Device,
    pub replica: Device,
    pub replica_cascode: Device,
    pub replica_feed: Device,
    pub coupling: Device,
    pub bias_resistor: Device,
    pub compensation: Device,
    pub nulling: Device,
}

/// A CCII of two matched halves. The first stage of each half is a PMOS
/// pair folded into NMOS cascodes with a cascoded PMOS mirror load; its
/// output drives the NMOS sinks of X and Z directly and their PMOS sources
/// through a coupling capacitor, biased from a shared replica.
pub fn ccii(name: &str, devices: &CciiDevices) -> Circuit {
    let mut circuit = Circuit::new(name, &CCII_PORTS);
    for half in HALVES {
        let (y, x, z) = (format!("y{half}"), format!("x{half}"), format!("z{half}"));
        let sense = format!("xs{half}");
        let net = |name: &str| format!("{name}_{half}");
        let (tail, fold_y, fold_x) = (net("tail"), net("fold_y"), net("fold_x"));
        let (out, mirror, load_y, load_x) = (net("out"), net("mirror"), net("load_y"), net("load_x"));
        let (gate, source_x, source_z, null) = (net("gate"), net("source_x"), net("source_z"), net("null"));
        let mut add = |instance: &str, device: Device, nets: [&str; 4]| {
            circuit.add_device(&net(instance), device, &nets);
        };

        // FIRST STAGE
        add("tail", devices.tail, [&tail, "vbp", "vdd", "vdd"]);
        add("pair_y", devices.pair, [&fold_y, &y, &tail, &tail]);
        add("pair_x", devices.pair, [&fold_x, &sense, &tail, &tail]);
        add("fold_y", devices.fold, [&fold_y, "vbn", "vss", "vss"]);
        add("fold_x", devices.fold, [&fold_x, "vbn", "vss", "vss"]);
        add("cascode_y", devices.cascode_n, [&out, "vbnc", &fold_y, "vss"]);
        add("cascode_x", devices.cascode_n, [&mirror, "vbnc", &fold_x, "vss"]);
        add("load_y", devices.load, [&load_y, &mirror, "vdd", "vdd"]);
        add("load_x", devices.load, [&load_x, &mirror, "vdd", "vdd"]);
        add("load_cascode_y", devices.cascode_p, [&out, "vbpc", &load_y, "vdd"]);
        add("load_cascode_x", devices.cascode_p, [&mirror, "vbpc", &load_x, "vdd"]);

        // OUTPUT STAGE AND Z COPY
        add("sink_x", devices.sink, [&x, &out, "vss", "vss"]);
        add("sink_z", devices.sink, [&z, &out, "vss", "vss"]);
        add("source_x", devices.source, [&source_x, &gate, "vdd", "vdd"]);
        add("source_z", devices.source, [&source_z, &gate, "vdd", "vdd"]);
        add(
            "source_cascode_x",
            devices.source_cascode,
            [&x, "vbpc", &source_x, "vdd"],
        );
        add(
            "source_cascode_z",
            devices.source_cascode,
            [&z, "vbpc", &source_z, "vdd"],
        );
        circuit.add_device(&net("coupling"), devices.coupling, &[&out, &gate]);
        circuit.add_device(&net("bias"), devices.bias_resistor, &[&gate, "replica", "vss"]);

        // COMPENSATION
        circuit.add_device(&net("compensation"), devices.compensation, &[&out, &null]);
        circuit.add_device(&net("nulling"), devices.nulling, &[&null, &x, "vss"]);
    }

    // REPLICA
    circuit.add_device("replica", devices.replica, &["replica_source", "replica", "vdd", "vdd"]);
    circuit.add_device(
        "replica_cascode",
        devices.replica_cascode,
        &["replica", "vbpc", "replica_source", "vdd"],
    );
    circuit.add_device("replica_feed", devices.replica_feed, &["replica", "vbn", "vss", "vss"]);
    circuit
}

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
