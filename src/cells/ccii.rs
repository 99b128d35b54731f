use crate::build::{CellKind, Drawing, Subcells};
use crate::circuit::Circuit;
use crate::device::Device;
use crate::dpccii::HALVES;
use crate::error::Result;
use crate::layout::floorplan::{self, GroupPlan, Plan};
use crate::layout::mos::Polarity;
use crate::layout::Library;
use crate::lef;

/// xsp and xsn are the X sense inputs, which the block ties to X; a loop
/// bench breaks the follower loop there.
pub const PORTS: [&str; 14] = [
    "yp", "yn", "xp", "xn", "xsp", "xsn", "zp", "zn", "vbn", "vbnc", "vbp", "vbpc", "vdd", "vss",
];

pub const CCII_IN: CellKind = CellKind {
    name: "ccii_in",
    drawing: Some(Drawing {
        port_kind: lef::analog_port,
        draw,
    }),
};
/// ccii_out also stands alone, with the bias, for the loop bench.
pub const CCII_OUT: CellKind = CellKind {
    name: "ccii_out",
    drawing: Some(Drawing {
        port_kind: lef::analog_port,
        draw,
    }),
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
    /// One segment of the bias resistor, drawn `bias_segments` times in series.
    pub bias_resistor: Device,
    pub bias_segments: u32,
    pub compensation: Device,
    pub nulling: Device,
}

/// A CCII of two matched halves. The first stage of each half is a PMOS
/// pair folded into NMOS cascodes with a cascoded PMOS mirror load; its
/// output drives the NMOS sinks of X and Z directly and their PMOS sources
/// through a coupling capacitor, biased from a shared replica.
pub fn ccii(name: &str, devices: &CciiDevices) -> Circuit {
    let mut circuit = Circuit::new(name, &PORTS);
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
        circuit.add_chain(
            &net("bias"),
            devices.bias_resistor,
            devices.bias_segments,
            &[&gate, "replica", "vss"],
        );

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

// LAYOUT
/// Each half stacks its NMOS, its input pair common-centroid in the n-well
/// of its tail, its PMOS on vdd and its two resistors, with its Cc and
/// coupling capacitor over them. The n half is the mirror image of the p
/// half, and the replica that both share stands on the axis below them.
fn draw(circuit: &Circuit, _: &Subcells) -> Result<Library> {
    let half = |suffix: &str| -> Result<Vec<Plan>> {
        let name = |device: &str| format!("{device}_{suffix}");
        let atoms = |groups: &[&[&str]]| -> Vec<Vec<String>> {
            groups
                .iter()
                .map(|atom| atom.iter().map(|d| name(d)).collect())
                .collect()
        };
        let group = |plan_name: &str, polarity: Polarity, body: &str, groups: &[&[&str]]| -> Result<GroupPlan> {
            let atoms = atoms(groups);
            let borrowed: Vec<Vec<&str>> = atoms.iter().map(|a| a.iter().map(|s| s.as_str()).collect()).collect();
            let slices: Vec<&[&str]> = borrowed.iter().map(|a| a.as_slice()).collect();
            Ok(GroupPlan {
                name: name(plan_name),
                polarity,
                body: body.into(),
                rows: floorplan::packed_rows(circuit, &slices)?,
                units: 1,
            })
        };
        let nmos = group(
            "n",
            Polarity::N,
            "vss",
            &[
                &["fold_y", "fold_x"],
                &["cascode_y", "cascode_x"],
                &["sink_x", "sink_z"],
            ],
        )?;
        let pmos = group(
            "p",
            Polarity::P,
            "vdd",
            &[
                &["tail"],
                &["load_y", "load_x"],
                &["load_cascode_y", "load_cascode_x"],
                &["source_cascode_x", "source_cascode_z"],
                &["source_x", "source_z"],
            ],
        )?;
        Ok(vec![
            Plan::Group(nmos),
            Plan::Group(GroupPlan::pmos_pair(
                &name("pair"),
                &name("tail"),
                &name("pair_y"),
                &name("pair_x"),
            )),
            Plan::Group(pmos),
            Plan::resistors(&name("r"), &[&name("bias"), &name("nulling")]),
            Plan::capacitors(&[&name("compensation"), &name("coupling")]),
        ])
    };
    let shared = [
        Plan::Group(GroupPlan::pmos("replica", "vdd", &[&["replica", "replica_cascode"]])),
        Plan::Group(GroupPlan::nmos("feed", &[&["replica_feed"]])),
    ];
    floorplan::draw_mirrored(circuit, &half, &shared)
}
