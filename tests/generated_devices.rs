use std::fs;
use std::path::{Path, PathBuf};

use captune_sizer::device::{CapMimM3, Device, ResHighPo, ResXhighPo};
use captune_sizer::layout::inspect::{self, LaidDevice};
use captune_sizer::layout::resistor::{self, Segment};
use captune_sizer::layout::{mim, Cell, Library, Placement};
use captune_sizer::{netlist, ngspice};

fn run_folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("generated_devices")
        .join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn nets(names: &[&str]) -> Vec<String> {
    names.iter().map(|n| n.to_string()).collect()
}

/// Writes the cells to a GDS and reads back the devices that `top` places.
fn read_back(folder: &Path, cells: Vec<Cell>, top: &str) -> Vec<LaidDevice> {
    let path = folder.join(format!("{top}.gds"));
    let file = fs::File::create(&path).unwrap();
    Library { cells }.to_gds().write(file).unwrap();
    inspect::devices(&path, top).unwrap()
}

/// A top cell that places `cell` once as `instance`.
fn placing(cell: &Cell, instance: &str) -> Cell {
    let mut top = Cell::new("top");
    top.placements.push(Placement {
        cell: cell.name.clone(),
        instance: instance.into(),
        x: 0,
        y: 0,
    });
    top
}

/// The kit device of a read-back resistor, which must keep its model.
fn resistor_of(laid: &LaidDevice) -> Device {
    let device = if laid.model.contains("xhigh") {
        Device::ResXhighPo(ResXhighPo::new(laid.w, laid.l, 1).unwrap())
    } else {
        Device::ResHighPo(ResHighPo::new(laid.w, laid.l, 1).unwrap())
    };
    assert_eq!(device.model(), laid.model);
    assert_eq!(laid.fingers, 1);
    device
}

/// Two resistor chains from a 1 V source, each to ground through its own
/// ammeter, in one operating point at tt. Returns the resistance of each.
fn chain_resistances(name: &str, chains: [(&str, &[Device]); 2]) -> [f64; 2] {
    let mut deck = ngspice::header(name, "tt").unwrap();
    deck.push_str("Vin in 0 1\n");
    for (label, devices) in chains {
        let mut from = "in".to_string();
        for (k, device) in devices.iter().enumerate() {
            let to = format!("{label}{}", k + 1);
            let line = device
                .spice_line(&format!("{label}{k}"), &[from.clone(), to.clone(), "0".into()])
                .unwrap();
            deck.push_str(&line);
            deck.push('\n');
            from = to;
        }
        deck.push_str(&format!("V{label} {from} 0 0\n"));
    }
    deck.push_str(".control\nop\n");
    for (label, _) in chains {
        deck.push_str(&format!("let r_{label} = 1 / i(v{label})\nprint r_{label}\n"));
    }
    deck.push_str(".endc\n.end\n");

    let text = ngspice::run(&run_folder(name), name, &deck).unwrap();
    let values = ngspice::values(&text).unwrap();
    chains.map(|(label, _)| ngspice::figure(&values, &format!("r_{label}")).unwrap())
}

fn near(value: f64, expected: f64, tolerance: f64) -> bool {
    (value / expected - 1.0).abs() < tolerance
}

// RESISTORS
// Body sheet resistance of 319.8 and 2000 Ohm per square over the kit's
// effective width, which is 0.056 um narrower than drawn and a further
// 0.0672 um for each um below 0.69. The contact heads add up to 25 %.
fn effective_width(w: f64) -> f64 {
    w - 0.056 - 0.0672 * (0.69 - w).max(0.0)
}

#[test]
fn res_high_po_segment_reads_back_at_its_resistance() {
    let folder = run_folder("high_gds");
    let requested = Device::ResHighPo(ResHighPo::new(0.69, 4.785, 1).unwrap());
    let (cell, _) = resistor::draw_segment("generated_high", &requested).unwrap();
    let top = placing(&cell, "r1");
    let laid = read_back(&folder, vec![cell, top], "top");
    assert_eq!(laid.len(), 1);
    assert_eq!(laid[0].instance, "r1");
    let read = resistor_of(&laid[0]);

    let [r_read, r_requested] = chain_resistances("high", [("read", &[read]), ("requested", &[requested])]);
    let hand = 319.8 * 4.785 / effective_width(0.69);
    assert!(near(r_read, r_requested, 1e-6), "read {r_read} against {r_requested}");
    assert!(near(r_read, hand, 0.25), "res_high_po {r_read} against {hand}");
}

#[test]
fn res_xhigh_po_chain_reads_back_at_its_resistance() {
    let folder = run_folder("xhigh_gds");
    let segment = Device::ResXhighPo(ResXhighPo::new(0.35, 27.125, 1).unwrap());
    let segments: Vec<Segment> = (0..10)
        .map(|k| Segment {
            instance: format!("bias_{k}"),
            device: segment,
            nets: [
                if k == 0 {
                    "gate".into()
                } else {
                    format!("bias_joint{k}")
                },
                if k == 9 {
                    "replica".into()
                } else {
                    format!("bias_joint{}", k + 1)
                },
            ],
        })
        .collect();
    let block = resistor::draw_block("generated", "bias", &segments).unwrap();
    let nets_of_tracks: Vec<&str> = block.tracks.iter().map(|(net, _)| net.as_str()).collect();
    assert_eq!(nets_of_tracks, vec!["gate", "replica"]);
    let mut cells = block.subcells.clone();
    cells.push(block.cell.clone());
    let laid = read_back(&folder, cells, "bias");

    // The netlist's own lines against the GDS
    let mut text = ".subckt bias gate replica vss\n".to_string();
    for segment in &segments {
        let mut terminals = segment.nets.to_vec();
        terminals.push("vss".into());
        text.push_str(&segment.device.spice_line(&segment.instance, &terminals).unwrap());
        text.push('\n');
    }
    text.push_str(".ends bias\n");
    let listed = netlist::read_devices(&text, "bias").unwrap();
    assert_eq!(inspect::compare(&listed, &laid).unwrap(), 0);

    let names: Vec<&str> = laid.iter().map(|d| d.instance.as_str()).collect();
    let expected: Vec<String> = segments.iter().map(|s| s.instance.clone()).collect();
    assert_eq!(names, expected);
    let read: Vec<Device> = laid.iter().map(resistor_of).collect();
    let requested: Vec<Device> = segments.iter().map(|s| s.device).collect();

    let [r_read, r_requested] = chain_resistances("xhigh", [("read", &read), ("requested", &requested)]);
    let hand = 10.0 * 2000.0 * 27.125 / effective_width(0.35);
    assert!(near(r_read, r_requested, 1e-6), "read {r_read} against {r_requested}");
    assert!(near(r_read, 2e6, 0.05), "res_xhigh_po chain {r_read} against 2 MOhm");
    assert!(near(r_read, hand, 0.25), "res_xhigh_po chain {r_read} against {hand}");
}

// MIM CAPACITOR
// 2 fF/um2 on the drawn area

#[test]
fn cap_mim_m3_1_reads_back_at_its_capacitance() {
    let folder = run_folder("mim_gds");
    let requested = CapMimM3::new(10.0, 5.0, 1).unwrap();
    let (cell, _) = mim::draw("generated_mim", &requested).unwrap();
    let top = placing(&cell, "c1");
    let laid = read_back(&folder, vec![cell, top], "top");
    assert_eq!(laid.len(), 1);
    assert_eq!(laid[0].model, CapMimM3::MODEL);
    let read = Device::CapMimM3(CapMimM3::new(laid[0].w, laid[0].l, 1).unwrap());

    let mut deck = ngspice::header("mim", "tt").unwrap();
    deck.push_str("Vin in 0 1\n");
    deck.push_str(&read.spice_line("Cread", &nets(&["in", "0"])).unwrap());
    deck.push('\n');
    deck.push_str(
        &Device::CapMimM3(requested)
            .spice_line("Crequested", &nets(&["in", "0"]))
            .unwrap(),
    );
    deck.push_str(
        "\n.control\nop\nprint @c.xcread.c1[capacitance]\nprint @c.xcrequested.c1[capacitance]\n.endc\n.end\n",
    );
    let text = ngspice::run(&run_folder("mim"), "mim", &deck).unwrap();
    let values = ngspice::values(&text).unwrap();
    let c_read = ngspice::figure(&values, "@c.xcread.c1[capacitance]").unwrap();
    let c_requested = ngspice::figure(&values, "@c.xcrequested.c1[capacitance]").unwrap();

    let hand = 2e-15 * 10.0 * 5.0;
    assert!(near(c_read, c_requested, 1e-6), "read {c_read} against {c_requested}");
    assert!(near(c_read, hand, 0.25), "cap_mim_m3_1 {c_read} against {hand}");
}
