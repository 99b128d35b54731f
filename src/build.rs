use std::fs;
use std::path::{Path, PathBuf};

use crate::cdn;
use crate::circuit::Circuit;
use crate::dpccii;
use crate::error::{Error, Result};
use crate::layout::{self, Library};
use crate::lef::{self, PortKind};
use crate::netlist;
use crate::pdk;
use crate::sizing::Sizing;

pub const CELLS: [&str; 1] = [cdn::NAME];

/// Cells that have a netlist and no layout yet, with the subcircuits that
/// each netlist file holds, the cell itself last.
pub const SCHEMATICS: [(&str, &[&str]); 4] = [
    ("ccii", &["ccii_in", "ccii_out"]),
    // ccii_out and the bias on their own, for the loop bench
    ("ccii_out", &["ccii_out"]),
    ("bias", &["bias"]),
    (
        dpccii::NAME,
        &[
            cdn::NAME,
            "ccii_in",
            "ccii_out",
            "bias",
            "cmfb",
            "inverter",
            dpccii::NAME,
        ],
    ),
];

/// Everything the tool writes for one cell, held in memory until all of it is made.
pub struct Views {
    pub cell: String,
    pub circuit: Circuit,
    pub layout: Library,
    pub netlist: String,
    pub gds: Vec<u8>,
    pub lef: String,
}

/// Refuses a cell that the build does not draw.
pub fn circuit_known(cell: &str) -> Result<()> {
    if CELLS.contains(&cell) {
        Ok(())
    } else {
        Err(Error::Design(format!(
            "unknown cell '{cell}'; the cells are {}",
            CELLS.join(", ")
        )))
    }
}

pub fn circuit(sizing: &Sizing, cell: &str) -> Result<Circuit> {
    circuit_known(cell)?;
    sizing.circuit(cell).cloned()
}

/// The netlist file of a cell without a layout.
pub fn schematic(sizing: &Sizing, source: &str, cell: &str) -> Result<String> {
    let (_, parts) = SCHEMATICS
        .iter()
        .find(|(name, _)| *name == cell)
        .ok_or_else(|| Error::Design(format!("no schematic cell '{cell}'")))?;
    let circuits = parts
        .iter()
        .map(|part| sizing.circuit(part))
        .collect::<Result<Vec<_>>>()?;
    netlist::file(&circuits, source)
}

fn port_kinds(cell: &str) -> Vec<(&'static str, PortKind)> {
    match cell {
        cdn::NAME => cdn::PORTS
            .iter()
            .map(|&port| {
                let kind = match port {
                    "vdd" => PortKind::Power,
                    "vss" => PortKind::Ground,
                    "in" | "o1" | "o2" => PortKind::Analog,
                    _ => PortKind::Input,
                };
                (port, kind)
            })
            .collect(),
        _ => Vec::new(),
    }
}

pub fn views(sizing: &Sizing, source: &str, cell: &str) -> Result<Views> {
    pdk::model_library()?;
    let circuit = circuit(sizing, cell)?;
    let netlist = netlist::file(&[&circuit], source)?;
    let layout = match cell {
        cdn::NAME => layout::cdn::draw(&circuit)?,
        _ => unreachable!("circuit() knows every cell"),
    };
    let mut gds = Vec::new();
    layout
        .to_gds()
        .write(&mut gds)
        .map_err(|e| Error::Layout(format!("{cell}: GDS not written: {e:?}")))?;
    let lef = lef::abstract_of(&layout, cell, &port_kinds(cell))?
        .to_string()
        .map_err(|e| Error::Layout(format!("{cell}: LEF not written: {e:?}")))?;
    let lef = format!("# Written by captune_sizer build from {source}. Do not edit; rebuild with make.\n{lef}");
    Ok(Views {
        cell: cell.into(),
        circuit,
        layout,
        netlist,
        gds,
        lef,
    })
}

/// Writes every view under `out` (netlist/, gds/, lef/). Each file goes to a
/// temporary name first and all are renamed only once all are written, so a
/// failed run leaves the finished files of an earlier run in place.
pub fn write(out: &Path, all: &[Views], schematics: &[(String, String)]) -> Result<Vec<PathBuf>> {
    let mut files: Vec<(&str, String, &[u8])> = Vec::new();
    for views in all {
        files.push(("netlist", format!("{}.spice", views.cell), views.netlist.as_bytes()));
        files.push(("gds", format!("{}.gds", views.cell), views.gds.as_slice()));
        files.push(("lef", format!("{}.lef", views.cell), views.lef.as_bytes()));
    }
    for (cell, text) in schematics {
        files.push(("netlist", format!("{cell}.spice"), text.as_bytes()));
    }
    let mut pending: Vec<(PathBuf, PathBuf)> = Vec::new();
    let result = (|| {
        for (folder, name, bytes) in &files {
            let folder = out.join(folder);
            fs::create_dir_all(&folder).map_err(|e| Error::io(&folder, e))?;
            let target = folder.join(name);
            let temporary = folder.join(format!(".{name}.partial"));
            pending.push((temporary.clone(), target));
            fs::write(&temporary, bytes).map_err(|e| Error::io(&temporary, e))?;
        }
        for (temporary, target) in &pending {
            fs::rename(temporary, target).map_err(|e| Error::io(target, e))?;
        }
        Ok(pending.iter().map(|(_, target)| target.clone()).collect())
    })();
    if result.is_err() {
        for (temporary, _) in &pending {
            let _ = fs::remove_file(temporary);
        }
    }
    result
}
