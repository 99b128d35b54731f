use std::fs;
use std::path::PathBuf;

use captune_sizer::build;
use captune_sizer::layout::{self, inspect};
use captune_sizer::netlist;

mod common;

fn run_folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    folder
}

#[test]
fn netlist_and_gds_hold_the_same_devices() {
    let (sizing, _) = common::sized();
    let out = run_folder("views_agree");
    for cell in build::drawn().map(|c| c.name) {
        let views = build::views(&sizing, "designs/dpccii.toml", cell).unwrap();
        build::write(&out, std::slice::from_ref(&views), &[]).unwrap();
        let text = fs::read_to_string(out.join(format!("netlist/{cell}.spice"))).unwrap();
        let listed = netlist::read_devices(&text, cell).unwrap();
        let laid = inspect::devices(&out.join(format!("gds/{cell}.gds")), cell).unwrap();
        let dummies = inspect::compare(&listed, &laid).unwrap();
        assert_eq!(listed.len(), devices(&sizing, &views.circuit), "{cell}");
        let rows = layout::check::check(&out.join(format!("gds/{cell}.gds")), cell)
            .unwrap()
            .rows;
        assert_eq!(dummies, 2 * rows, "{cell}: one dummy at each end of each row");
    }
}

/// Kit devices of a circuit and of every circuit that it places.
fn devices(sizing: &captune_sizer::sizing::Sizing, circuit: &captune_sizer::circuit::Circuit) -> usize {
    circuit
        .instances
        .iter()
        .map(|instance| match &instance.part {
            captune_sizer::circuit::Part::Circuit(part) => devices(sizing, &build::circuit(sizing, part).unwrap()),
            _ => 1,
        })
        .sum()
}

#[test]
fn truncated_gds_fails() {
    let (sizing, _) = common::sized();
    let views = build::views(&sizing, "designs/dpccii.toml", "cdn").unwrap();
    let out = run_folder("views_truncated");
    fs::create_dir_all(&out).unwrap();
    let path = out.join("cdn.gds");
    fs::write(&path, &views.gds[..views.gds.len() / 2]).unwrap();
    assert!(inspect::devices(&path, "cdn").is_err());
}
