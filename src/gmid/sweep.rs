use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};

use super::{gate_voltage, table_path, Device, Table, BULK_VOLTAGES, DRAIN_VOLTAGES, GATE_POINTS, GATE_STEP, WIDTH};
use crate::device::{self, Nfet01v8, Pfet01v8};
use crate::error::{Error, Result};
use crate::{ngspice, pdk};

const PARAMETERS: [&str; 6] = ["id", "gm", "gds", "vth", "vdsat", "cgg"];

/// The corners, temperatures and lengths (um) of one table build.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub corners: Vec<String>,
    pub temps: Vec<i32>,
    pub lengths: Vec<f64>,
}

impl Default for Grid {
    fn default() -> Self {
        Grid {
            corners: pdk::PROCESS_CORNERS.iter().map(|c| c.to_string()).collect(),
            temps: super::TEMPERATURES.to_vec(),
            lengths: super::LENGTHS.to_vec(),
        }
    }
}

impl Grid {
    pub fn check(&self) -> Result<()> {
        for corner in &self.corners {
            if !pdk::PROCESS_CORNERS.contains(&corner.as_str()) {
                return Err(Error::Pdk(format!("unknown process corner '{corner}'")));
            }
        }
        if self.corners.is_empty() || self.temps.is_empty() || self.lengths.is_empty() {
            return Err(Error::Design(
                "a table build needs a corner, a temperature and a length".into(),
            ));
        }
        if self.lengths.windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(Error::Design("table lengths must rise".into()));
        }
        for &l in &self.lengths {
            Nfet01v8::new(WIDTH, l, 1, 1)?;
            Pfet01v8::new(WIDTH, l, 1, 1)?;
        }
        Ok(())
    }
}

fn instance(device: Device, length: usize, drain: usize) -> String {
    let letter = match device {
        Device::Nfet => 'n',
        Device::Pfet => 'p',
    };
    format!("{letter}_{length}_{drain}")
}

fn saved(device: Device, name: &str, parameter: &str) -> String {
    format!("@m.x{name}.m{}[{parameter}]", device.model())
}

/// One deck that sweeps Vgs and Vsb for every length and drain voltage of
/// both devices. The pfet sees the mirror image of every nfet voltage.
pub fn deck(corner: &str, temp: i32, lengths: &[f64]) -> Result<String> {
    let mut deck = ngspice::header(&format!("gm/ID tables at {corner} and {temp} C"), corner)?;
    writeln!(deck, ".temp {temp}").unwrap();
    deck.push_str("vgate gate 0 0\nvbulk bulk 0 0\n");
    deck.push_str("egate_p gate_p 0 gate 0 -1\nebulk_p bulk_p 0 bulk 0 -1\n");
    for (d, vds) in DRAIN_VOLTAGES.iter().enumerate() {
        writeln!(deck, "vdrain_n{d} drain_n{d} 0 {vds}").unwrap();
        writeln!(deck, "vdrain_p{d} drain_p{d} 0 -{vds}").unwrap();
    }
    for (l, &length) in lengths.iter().enumerate() {
        for d in 0..DRAIN_VOLTAGES.len() {
            let nfet = device::Device::Nfet01v8(Nfet01v8::new(WIDTH, length, 1, 1)?);
            let pfet = device::Device::Pfet01v8(Pfet01v8::new(WIDTH, length, 1, 1)?);
            let nets = |names: [&str; 4]| names.iter().map(|n| n.to_string()).collect::<Vec<_>>();
            let drain_n = format!("drain_n{d}");
            let drain_p = format!("drain_p{d}");
            writeln!(
                deck,
                "{}",
                nfet.spice_line(&instance(Device::Nfet, l, d), &nets([&drain_n, "gate", "0", "bulk"]))?
            )
            .unwrap();
            writeln!(
                deck,
                "{}",
                pfet.spice_line(
                    &instance(Device::Pfet, l, d),
                    &nets([&drain_p, "gate_p", "0", "bulk_p"])
                )?
            )
            .unwrap();
        }
    }

    deck.push_str(".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nsave v(bulk)");
    for device in Device::ALL {
        for l in 0..lengths.len() {
            for d in 0..DRAIN_VOLTAGES.len() {
                for parameter in PARAMETERS {
                    write!(deck, " {}", saved(device, &instance(device, l, d), parameter)).unwrap();
                }
            }
        }
    }
    let last_bulk = BULK_VOLTAGES[BULK_VOLTAGES.len() - 1];
    let bulk_step = BULK_VOLTAGES[1] - BULK_VOLTAGES[0];
    writeln!(
        deck,
        "\ndc vgate 0 {} {GATE_STEP} vbulk 0 -{last_bulk} -{bulk_step}",
        gate_voltage(GATE_POINTS - 1)
    )
    .unwrap();
    for device in Device::ALL {
        for l in 0..lengths.len() {
            for d in 0..DRAIN_VOLTAGES.len() {
                let name = instance(device, l, d);
                write!(deck, "wrdata {name}.txt v(bulk)").unwrap();
                for parameter in PARAMETERS {
                    write!(deck, " {}", saved(device, &name, parameter)).unwrap();
                }
                deck.push('\n');
            }
        }
    }
    deck.push_str(".endc\n.end\n");
    Ok(deck)
}

/// Reads one wrdata file of the sweep: rows of Vgs, bulk voltage and the
/// six device parameters, Vgs nested inside Vsb.
pub fn read_sweep(path: &Path) -> Result<Vec<[f64; 6]>> {
    let text = fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
    let mut lines = text.lines();
    let names: Vec<&str> = lines.next().unwrap_or("").split_whitespace().collect();
    if names.len() != 2 + PARAMETERS.len() || names[1] != "v(bulk)" {
        return Err(Error::io(path, "sweep output lacks its column names"));
    }
    let mut points = Vec::new();
    for (row, line) in lines.enumerate() {
        let fields: Vec<f64> = line
            .split_whitespace()
            .map(|field| field.parse::<f64>().ok().filter(|v| v.is_finite()))
            .collect::<Option<Vec<_>>>()
            .ok_or_else(|| Error::io(path, format!("row {}: garbled number", row + 1)))?;
        if fields.len() != names.len() {
            return Err(Error::io(path, format!("row {}: {} fields", row + 1, fields.len())));
        }
        let (b, g) = (row / GATE_POINTS, row % GATE_POINTS);
        if b >= BULK_VOLTAGES.len()
            || (fields[0] - gate_voltage(g)).abs() > 1e-6
            || (fields[1] + BULK_VOLTAGES[b]).abs() > 1e-6
        {
            return Err(Error::io(path, format!("row {}: not the grid's bias", row + 1)));
        }
        let [id, gm, gds, vth, vdsat, cgg] = [fields[2], fields[3], fields[4], fields[5], fields[6], fields[7]];
        let id = id.abs();
        if !(id > 0.0) {
            return Err(Error::io(path, format!("row {}: no drain current", row + 1)));
        }
        let width = WIDTH * 1e-6;
        points.push([
            id / width,
            gm.abs() / id,
            gds.abs() / id,
            vth.abs(),
            vdsat.abs(),
            cgg / width,
        ]);
    }
    if points.len() != GATE_POINTS * BULK_VOLTAGES.len() {
        return Err(Error::io(
            path,
            format!("{} rows, not {}", points.len(), GATE_POINTS * BULK_VOLTAGES.len()),
        ));
    }
    Ok(points)
}

/// Sweeps one corner and temperature in its own run folder and writes the
/// table of each device.
pub fn run(corner: &str, temp: i32, lengths: &[f64], out: &Path, runs: &Path) -> Result<Vec<PathBuf>> {
    let folder = runs.join(format!("{corner}_{temp}"));
    let _ = fs::remove_dir_all(&folder);
    ngspice::run(&folder, "sweep", &deck(corner, temp, lengths)?)?;
    let mut written = Vec::new();
    for device in Device::ALL {
        let mut values = Vec::new();
        for l in 0..lengths.len() {
            for d in 0..DRAIN_VOLTAGES.len() {
                values.extend(read_sweep(&folder.join(format!("{}.txt", instance(device, l, d))))?);
            }
        }
        let path = table_path(out, device, corner, temp);
        let axes = [
            lengths.iter().map(|l| l * 1e-6).collect(),
            DRAIN_VOLTAGES.to_vec(),
            BULK_VOLTAGES.to_vec(),
            (0..GATE_POINTS)
                .map(|g| (gate_voltage(g) * 100.0).round() / 100.0)
                .collect(),
        ];
        let table = Table::new(device, corner, temp, axes, values, path.clone())?;
        table.write(&path)?;
        written.push(path);
    }
    Ok(written)
}

/// Runs every corner and temperature of the grid, `workers` ngspice
/// processes at once, and reports each finished run through `progress`.
pub fn build(
    grid: &Grid,
    out: &Path,
    runs: &Path,
    workers: usize,
    progress: &(dyn Fn(&str) + Sync),
) -> Result<Vec<PathBuf>> {
    grid.check()?;
    let jobs: Vec<(String, i32)> = grid
        .corners
        .iter()
        .flat_map(|corner| grid.temps.iter().map(move |&temp| (corner.clone(), temp)))
        .collect();
    let results = ngspice::in_parallel(
        &jobs,
        workers,
        |(corner, temp)| run(corner, *temp, &grid.lengths, out, runs),
        |(corner, temp), result, time, count| {
            let state = if result.is_ok() { "done" } else { "failed" };
            progress(&format!(
                "tables: {corner} {temp} C {state} in {:.1} s ({count} of {})",
                time.as_secs_f64(),
                jobs.len()
            ))
        },
    );
    let mut written = Vec::new();
    for (result, _) in results {
        written.extend(result?);
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_corner_is_refused() {
        let grid = Grid {
            corners: vec!["nokit".into()],
            ..Grid::default()
        };
        assert!(grid.check().is_err());
    }

    #[test]
    fn length_below_the_kit_minimum_is_refused() {
        let grid = Grid {
            lengths: vec![0.1, 1.0],
            ..Grid::default()
        };
        assert!(grid.check().is_err());
    }

    #[test]
    fn sweep_output_with_a_garbled_number_fails() {
        let folder = std::env::temp_dir().join(format!("captune_sweep_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join("n_0_0.txt");
        let mut text = String::from(" v-sweep v(bulk) a b c d e f\n");
        for b in 0..BULK_VOLTAGES.len() {
            for g in 0..GATE_POINTS {
                writeln!(
                    text,
                    "{} {} 1e-9 1e-8 1e-10 0.5 0.1 1e-14",
                    gate_voltage(g),
                    -BULK_VOLTAGES[b]
                )
                .unwrap();
            }
        }
        fs::write(&path, &text).unwrap();
        assert_eq!(read_sweep(&path).unwrap().len(), GATE_POINTS * BULK_VOLTAGES.len());
        fs::write(&path, text.replacen("1e-8", "1e-8x", 1)).unwrap();
        assert!(read_sweep(&path).unwrap_err().to_string().contains("garbled"));
        let cut: String = text.lines().take(100).map(|l| format!("{l}\n")).collect();
        fs::write(&path, cut).unwrap();
        assert!(read_sweep(&path).is_err());
        fs::remove_dir_all(&folder).unwrap();
    }
}
