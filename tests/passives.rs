use std::fs;
use std::path::PathBuf;

use captune_sizer::device::{CapMimM3, Device};
use captune_sizer::gmid::passives::{self, PassiveCorner, Passives, Resistor, BIAS};
use captune_sizer::ngspice;

fn fresh(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn nets(names: &[&str]) -> Vec<String> {
    names.iter().map(|n| n.to_string()).collect()
}

/// One figure of a fresh operating point of one device, at the kit section
/// and temperature of the table's row.
fn operating_point(folder: PathBuf, corner: PassiveCorner, temp: i32, line: &str, figure: &str) -> f64 {
    let deck = format!(
        "* passives check\n{}.temp {temp}\nvbias top 0 {BIAS}\nvsense sense 0 0\n{line}\n\
         .control\nop\nprint {figure}\n.endc\n.end\n",
        corner.models().unwrap()
    );
    let text = ngspice::run(&folder, "check", &deck).unwrap();
    ngspice::figure(&ngspice::values(&text).unwrap(), figure).unwrap()
}

fn resistance(folder: PathBuf, kind: Resistor, corner: PassiveCorner, temp: i32, w: f64, l: f64) -> f64 {
    let line = kind
        .device(w, l)
        .unwrap()
        .spice_line("R1", &nets(&["top", "sense", "0"]))
        .unwrap();
    BIAS / operating_point(folder, corner, temp, &line, "i(vsense)")
}

fn capacitance(folder: PathBuf, corner: PassiveCorner, temp: i32, w: f64, l: f64) -> f64 {
    let line = Device::CapMimM3(CapMimM3::new(w, l, 1).unwrap())
        .spice_line("C1", &nets(&["top", "0"]))
        .unwrap();
    operating_point(folder, corner, temp, &line, "@c.xc1.c1[capacitance]")
}

/// Each point lies off the measured lengths and sides, so that the check
/// covers the fit as well as the reading.
#[test]
fn table_agrees_with_fresh_operating_points() {
    let folder = fresh("passives");
    let path = passives::build(&folder.join("tables"), &folder.join("runs"), 3, &|line| {
        println!("{line}")
    })
    .unwrap();
    let table = Passives::load(&path).unwrap();

    let mut rows = Vec::new();
    for (kind, corner, temp, w, l) in [
        (Resistor::HighPo, PassiveCorner::High, 125, 1.41, 33.0),
        (Resistor::XhighPo, PassiveCorner::Low, -40, 0.35, 300.0),
    ] {
        let tabled = table.resistance(kind, corner, temp, w, l).unwrap();
        let measured = resistance(folder.join(format!("check_{kind}")), kind, corner, temp, w, l);
        rows.push((kind.name(), corner, temp, w, l, tabled, measured, "Ohm"));
    }
    let (corner, temp, side) = (PassiveCorner::Nominal, 27, 31.0);
    let tabled = table.capacitance(corner, temp, side, side).unwrap();
    let measured = capacitance(folder.join("check_mim"), corner, temp, side, side);
    rows.push(("cap_mim_m3_1", corner, temp, side, side, tabled, measured, "F"));

    println!("\n| device | corner | temp (C) | W x L (um) | table | ngspice | deviation |");
    println!("|---|---|---|---|---|---|---|");
    for (name, corner, temp, w, l, tabled, measured, unit) in &rows {
        println!(
            "| {name} | {corner} | {temp} | {w} x {l} | {tabled:.5e} {unit} | {measured:.5e} {unit} | {:+.4} % |",
            (tabled / measured - 1.0) * 100.0
        );
    }
    for (name, corner, temp, w, l, tabled, measured, _) in &rows {
        assert!(
            (tabled / measured - 1.0).abs() < 0.01,
            "{name} {corner} {temp} C {w} x {l} um: table {tabled:e}, ngspice {measured:e}"
        );
    }
}

#[test]
fn missing_passives_file_is_named() {
    let path = fresh("passives_missing").join(passives::FILE);
    let error = Passives::load(&path).unwrap_err().to_string();
    assert!(error.contains(&path.display().to_string()), "{error}");
}
