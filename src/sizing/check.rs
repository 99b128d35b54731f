use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::{Held, Prediction, Sizing, NOMINAL_VDD};
use crate::cells::cdn;
use crate::circuit::Part;
use crate::dpccii;
use crate::error::{Error, Result};
use crate::ngspice;

/// Largest relative error of a predicted gm, ID or ladder R_u.
pub const BOUND: f64 = 0.25;
/// Devices below this predicted current are not held by gm and ID, A.
pub const LEAST_CURRENT: f64 = 1e-6;
const CODE: u8 = 7;

/// One device of the block, as the operating point names it.
#[derive(Clone, Debug, PartialEq)]
pub struct Probe {
    pub path: String,
    pub prediction: Prediction,
}

/// The instances of the block that hold a cell, by their names in dpccii.
fn placements(sizing: &Sizing, cell: &str) -> Result<Vec<String>> {
    let block = sizing.circuit(dpccii::NAME)?;
    Ok(block
        .instances
        .iter()
        .filter(|i| i.part == Part::Circuit(cell.to_string()))
        .map(|i| i.name.to_lowercase())
        .collect())
}

/// Every held device with the operating-point name of its parameters.
pub fn held(sizing: &Sizing) -> Result<Vec<Probe>> {
    let on = cdn::on_nets(CODE);
    let ladder = sizing.circuit(cdn::NAME)?;
    let mut list = Vec::new();
    for prediction in &sizing.predictions {
        let keep = match prediction.held {
            Held::Current => prediction.id > LEAST_CURRENT,
            Held::Ladder => ladder
                .instance(&prediction.instance)
                .is_some_and(|i| on.contains(&i.nets[1])),
            Held::Inverter => false,
        };
        if !keep {
            continue;
        }
        for placement in placements(sizing, &prediction.cell)? {
            list.push(Probe {
                path: format!(
                    "@m.xdut.x{placement}.x{}.m{}",
                    prediction.instance.to_lowercase(),
                    prediction.device.model()
                ),
                prediction: prediction.clone(),
            });
        }
    }
    Ok(list)
}

/// An operating point at tt with Y at vcm, Z into vcm, ibias from a source
/// and code 111, printing ID and gm of every held device and gds of every
/// conducting ladder unit.
pub fn deck(sizing: &Sizing, netlist: &Path) -> Result<String> {
    let vcm = sizing.design.signal.vcm;
    let mut deck = ngspice::header("dpccii operating point against the sizer's predictions", "tt")?;
    writeln!(deck, ".include {}\n.temp 27", netlist.display()).unwrap();
    writeln!(deck, "vdd vdd 0 {NOMINAL_VDD}\nvcm vcm 0 {vcm}").unwrap();
    for net in ["yp", "yn", "zp", "zn"] {
        writeln!(deck, "v{net} {net} 0 {vcm}").unwrap();
    }
    for bit in 0..cdn::BITS {
        let level = if CODE >> bit & 1 == 1 { NOMINAL_VDD } else { 0.0 };
        writeln!(deck, "vc{bit} c{bit} 0 {level}").unwrap();
    }
    writeln!(deck, "ibias vdd ibias {}", sizing.design.block.ibias).unwrap();
    writeln!(deck, "xdut yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd 0 {}", dpccii::NAME).unwrap();
    deck.push_str(".control\noption numdgt=7\nop\n");
    for device in held(sizing)? {
        let parameters: &[&str] = match device.prediction.held {
            Held::Ladder => &["gds"],
            _ => &["id", "gm"],
        };
        for parameter in parameters {
            writeln!(deck, "print {}[{parameter}]", device.path).unwrap();
        }
    }
    deck.push_str(".endc\n.end\n");
    Ok(deck)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub device: String,
    pub quantity: &'static str,
    pub predicted: f64,
    pub simulated: f64,
}

impl Line {
    pub fn error(&self) -> f64 {
        self.simulated / self.predicted - 1.0
    }

    pub fn holds(&self) -> bool {
        self.error().abs() <= BOUND
    }
}

/// Every held quantity against the operating point's figures. A figure
/// that the run did not print is an error.
pub fn compare(held: &[Probe], values: &BTreeMap<String, f64>, unit_resistance: f64) -> Result<Vec<Line>> {
    let mut lines = Vec::new();
    for device in held {
        let read = |parameter: &str| ngspice::figure(values, &format!("{}[{parameter}]", device.path));
        let name = device.path.trim_start_matches("@m.").to_string();
        match device.prediction.held {
            Held::Ladder => {
                let gds = read("gds")?;
                if !(gds > 0.0) {
                    return Err(Error::Design(format!("{name}: gds of {gds} S has no on-resistance")));
                }
                lines.push(Line {
                    device: name,
                    quantity: "R_on",
                    predicted: unit_resistance,
                    simulated: 1.0 / gds,
                });
            }
            _ => {
                lines.push(Line {
                    device: name.clone(),
                    quantity: "ID",
                    predicted: device.prediction.id,
                    simulated: read("id")?.abs(),
                });
                lines.push(Line {
                    device: name,
                    quantity: "gm",
                    predicted: device.prediction.gm,
                    simulated: read("gm")?.abs(),
                });
            }
        }
    }
    Ok(lines)
}

/// Runs the operating point in `folder` and compares it with the sizing.
pub fn run(sizing: &Sizing, netlist: &Path, folder: &Path) -> Result<Vec<Line>> {
    let deck = deck(sizing, netlist)?;
    let text = ngspice::run(folder, "predictions", &deck)?;
    let values = ngspice::values(&text)?;
    compare(&held(sizing)?, &values, sizing.unit_resistance("tt")?)
}

pub fn table(lines: &[Line]) -> String {
    let mut text = String::from("| device | quantity | predicted | simulated | error |\n|---|---|---|---|---|\n");
    for line in lines {
        writeln!(
            text,
            "| {} | {} | {:.4e} | {:.4e} | {:+.1}% |{}",
            line.device,
            line.quantity,
            line.predicted,
            line.simulated,
            100.0 * line.error(),
            if line.holds() { "" } else { " miss" }
        )
        .unwrap();
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::{Device, Nfet01v8};

    fn device(id: f64, gm: f64) -> Probe {
        Probe {
            path: "@m.xdut.xccii_in.xsink_x_p.msky130_fd_pr__nfet_01v8".into(),
            prediction: Prediction {
                cell: "ccii_in".into(),
                instance: "sink_x_p".into(),
                held: Held::Current,
                device: Device::Nfet01v8(Nfet01v8::new(10.0, 1.0, 2, 1).unwrap()),
                id,
                gm,
                gm_id: gm / id,
                vdsat: 0.1,
            },
        }
    }

    fn values(id: f64, gm: f64) -> BTreeMap<String, f64> {
        let path = "@m.xdut.xccii_in.xsink_x_p.msky130_fd_pr__nfet_01v8";
        BTreeMap::from([(format!("{path}[id]"), id), (format!("{path}[gm]"), gm)])
    }

    #[test]
    fn just_inside_holds_and_just_past_fails_either_way() {
        let held = [device(10e-6, 100e-6)];
        for (factor, holds) in [(1.249, true), (1.251, false), (0.751, true), (0.749, false)] {
            let lines = compare(&held, &values(10e-6, 100e-6 * factor), 2000.0).unwrap();
            assert_eq!(lines[1].holds(), holds, "gm at {factor}");
            assert!(lines[0].holds());
            let lines = compare(&held, &values(10e-6 * factor, 100e-6), 2000.0).unwrap();
            assert_eq!(lines[0].holds(), holds, "ID at {factor}");
        }
    }

    #[test]
    fn doubled_prediction_fails() {
        let held = [device(10e-6, 200e-6)];
        let lines = compare(&held, &values(10e-6, 100e-6), 2000.0).unwrap();
        assert!(!lines[1].holds());
    }

    #[test]
    fn missing_figure_fails() {
        let held = [device(10e-6, 100e-6)];
        let mut figures = values(10e-6, 100e-6);
        figures.retain(|name, _| name.ends_with("[id]"));
        assert!(compare(&held, &figures, 2000.0).is_err());
    }

    #[test]
    fn garbled_operating_point_fails() {
        let text = "@m.xdut.xccii_in.xsink_x_p.msky130_fd_pr__nfet_01v8[id] = 1.0e-0x5\n";
        assert!(ngspice::values(text).is_err());
    }
}
