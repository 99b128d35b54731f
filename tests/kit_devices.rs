use std::path::PathBuf;

use captune_sizer::device::{CapMimM3, Device, Nfet01v8, Pfet01v8, Pnp05v5, ResHighPo, ResXhighPo};
use captune_sizer::ngspice;

fn nets(names: &[&str]) -> Vec<String> {
    names.iter().map(|n| n.to_string()).collect()
}

/// One instance of each kit device, written by its own struct, in one
/// operating point at tt. ngspice ignores an unknown instance parameter, so
/// each parameter is read back from the model or from a current it sets.
#[test]
fn every_kit_device_takes_its_parameters() {
    let devices = [
        (
            "M1",
            Device::Nfet01v8(Nfet01v8::new(19.0, 1.0, 2, 3).unwrap()),
            nets(&["d", "g", "0", "0"]),
        ),
        (
            "M2",
            Device::Pfet01v8(Pfet01v8::new(4.0, 0.5, 2, 1).unwrap()),
            nets(&["d", "0", "g", "g"]),
        ),
        (
            "R1",
            Device::ResHighPo(ResHighPo::new(0.35, 10.0, 1).unwrap()),
            nets(&["g", "r1", "0"]),
        ),
        (
            "R2",
            Device::ResXhighPo(ResXhighPo::new(0.69, 20.0, 1).unwrap()),
            nets(&["g", "r2", "0"]),
        ),
        (
            "C1",
            Device::CapMimM3(CapMimM3::new(10.0, 5.0, 1).unwrap()),
            nets(&["g", "0"]),
        ),
        (
            "Q1",
            Device::Pnp05v5(Pnp05v5::new(3.4, 3.4, 2).unwrap()),
            nets(&["0", "0", "e"]),
        ),
    ];
    let mut deck = ngspice::header("kit devices", "tt").unwrap();
    deck.push_str("Vd d 0 0.3\nVg g 0 1.8\nVr1 r1 0 0\nVr2 r2 0 0\nIe 0 e 10u\n");
    for (name, device, nets) in &devices {
        deck.push_str(&device.spice_line(name, nets).unwrap());
        deck.push('\n');
    }
    deck.push_str(
        ".control\nop\n\
         print @m.xm1.msky130_fd_pr__nfet_01v8[w] @m.xm1.msky130_fd_pr__nfet_01v8[l]\n\
         print @m.xm1.msky130_fd_pr__nfet_01v8[nf] @m.xm1.msky130_fd_pr__nfet_01v8[m]\n\
         print @m.xm2.msky130_fd_pr__pfet_01v8[w] @m.xm2.msky130_fd_pr__pfet_01v8[l]\n\
         let r_high = 1.8 / i(vr1)\nlet r_xhigh = 1.8 / i(vr2)\nprint r_high r_xhigh\n\
         print @c.xc1.c1[capacitance]\n\
         print @q.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[m] v(e)\n.endc\n.end\n",
    );

    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("kit_devices");
    let text = ngspice::run(&folder, "kit_devices", &deck).unwrap();
    let values = ngspice::values(&text).unwrap();
    let read = |name: &str| ngspice::figure(&values, name).unwrap();
    let near = |value: f64, expected: f64, tolerance: f64| (value / expected - 1.0).abs() < tolerance;

    assert!(near(read("@m.xm1.msky130_fd_pr__nfet_01v8[w]"), 19e-6, 1e-6));
    assert!(near(read("@m.xm1.msky130_fd_pr__nfet_01v8[l]"), 1e-6, 1e-6));
    assert_eq!(read("@m.xm1.msky130_fd_pr__nfet_01v8[nf]"), 2.0);
    assert_eq!(read("@m.xm1.msky130_fd_pr__nfet_01v8[m]"), 3.0);
    assert!(near(read("@m.xm2.msky130_fd_pr__pfet_01v8[w]"), 4e-6, 1e-6));
    assert!(near(read("@m.xm2.msky130_fd_pr__pfet_01v8[l]"), 0.5e-6, 1e-6));
    // body sheet resistance of 319.8 and 2000 Ohm per square; the contact heads add up to 20 %
    let r_high = read("r_high");
    assert!(
        r_high > 319.8 * 10.0 / 0.35 && near(r_high, 319.8 * 10.0 / 0.35, 0.25),
        "res_high_po {r_high}"
    );
    let r_xhigh = read("r_xhigh");
    assert!(
        r_xhigh > 2000.0 * 20.0 / 0.69 && near(r_xhigh, 2000.0 * 20.0 / 0.69, 0.25),
        "res_xhigh_po {r_xhigh}"
    );
    // 2 fF/um2 on the drawn area
    assert!(near(read("@c.xc1.c1[capacitance]"), 2e-15 * 50.0, 0.1));
    assert_eq!(read("@q.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[m]"), 2.0);
    let v_eb = read("v(e)");
    assert!(v_eb > 0.5 && v_eb < 0.9, "pnp emitter at {v_eb} V");
}
