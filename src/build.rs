use std::fs;
use std::path::{Path, PathBuf};

use crate::cdn;
use crate::circuit::Circuit;
use crate::design::Design;
use crate::device::Nfet01v8;
use crate::error::{Error, Result};
use crate::layout::{self, Library};
use crate::lef::{self, PortKind};
use crate::netlist;
use crate::pdk;

pub const CELLS: [&str; 1] = [cdn::NAME];

/// Everything the tool writes for one cell, held in memory until all of it is made.
pub struct Views {
    pub cell: String,
    pub circuit: Circuit,
    pub layout: Library,
    pub netlist: String,
    pub gds: Vec<u8>,
    pub lef: String,
}

pub fn circuit(design: &Design, cell: &str) -> Result<Circuit> {
    match cell {
        cdn::NAME => {
            let unit = Nfet01v8::new(design.cdn.unit_w, design.cdn.unit_l, design.cdn.unit_fingers, 1)?;
            Ok(cdn::circuit(unit))
        }
        _ => Err(Error::Design(format!(
            "unknown cell '{cell}'; the cells are {}",
            CELLS.join(", ")
        ))),
    }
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

pub fn views(design: &Design, source: &str, cell: &str) -> Result<Views> {
    pdk::model_library()?;
    let circuit = circuit(design, cell)?;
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
pub fn write(out: &Path, all: &[Views]) -> Result<Vec<PathBuf>> {
    let mut pending: Vec<(PathBuf, PathBuf)> = Vec::new();
    let result = (|| {
        for views in all {
            for (folder, extension, bytes) in [
                ("netlist", "spice", views.netlist.as_bytes()),
                ("gds", "gds", views.gds.as_slice()),
                ("lef", "lef", views.lef.as_bytes()),
            ] {
                let folder = out.join(folder);
                fs::create_dir_all(&folder).map_err(|e| Error::io(&folder, e))?;
                let target = folder.join(format!("{}.{extension}", views.cell));
                let temporary = folder.join(format!(".{}.{extension}.partial", views.cell));
                pending.push((temporary.clone(), target));
                fs::write(&temporary, bytes).map_err(|e| Error::io(&temporary, e))?;
            }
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
