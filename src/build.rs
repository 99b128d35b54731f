use std::fs;
use std::path::{Path, PathBuf};

use crate::cells::{bias, ccii, cdn, cmfb, inverter};
use crate::circuit::{Circuit, Part};
use crate::dpccii;
use crate::error::{Error, Result};
use crate::layout::Library;
use crate::lef::{self, PortKind};
use crate::netlist;
use crate::pdk;
use crate::sizing::Sizing;

/// A cell with a netlist file of its own, which holds the cell and every
/// subcircuit that it places. The cell's module gives its circuit, and
/// where the cell is drawn, its port kinds and layout too.
pub struct CellKind {
    pub name: &'static str,
    pub drawing: Option<Drawing>,
}

pub struct Drawing {
    pub port_kind: fn(&str) -> PortKind,
    pub draw: fn(&Circuit, &Subcells) -> Result<Library>,
}

/// The circuit and layout of a cell that another cell places, by name.
pub type Subcells<'a> = dyn Fn(&str) -> Result<(Circuit, Library)> + 'a;

/// Draws a cell, and any cell that it places, from the sizing.
pub fn draw(sizing: &Sizing, name: &str) -> Result<Library> {
    let drawing = drawing(name)?;
    let subcells = |part: &str| -> Result<(Circuit, Library)> { Ok((circuit(sizing, part)?, draw(sizing, part)?)) };
    (drawing.draw)(&circuit(sizing, name)?, &subcells)
}

pub const CELLS: [CellKind; 7] = [
    cdn::CELL,
    bias::CELL,
    cmfb::CELL,
    inverter::CELL,
    ccii::CCII_IN,
    ccii::CCII_OUT,
    dpccii::CELL,
];

pub fn cell(name: &str) -> Result<&'static CellKind> {
    CELLS.iter().find(|c| c.name == name).ok_or_else(|| {
        let names: Vec<&str> = CELLS.iter().map(|c| c.name).collect();
        Error::Design(format!("unknown cell '{name}'; the cells are {}", names.join(", ")))
    })
}

/// The drawing of a cell, which a cell with a netlist alone lacks.
pub fn drawing(name: &str) -> Result<&'static Drawing> {
    drawing_of(cell(name)?)
}

fn drawing_of(kind: &CellKind) -> Result<&Drawing> {
    kind.drawing
        .as_ref()
        .ok_or_else(|| Error::Design(format!("cell '{}' has no layout yet", kind.name)))
}

/// Cells with a layout.
pub fn drawn() -> impl Iterator<Item = &'static CellKind> {
    CELLS.iter().filter(|c| c.drawing.is_some())
}

pub fn circuit(sizing: &Sizing, name: &str) -> Result<Circuit> {
    cell(name)?;
    sizing.circuit(name).cloned()
}

/// The netlist file of a cell: every subcircuit below it, each before the
/// first that places it, and the cell last.
pub fn netlist(sizing: &Sizing, source: &str, name: &str) -> Result<String> {
    let mut order: Vec<&Circuit> = Vec::new();
    below(sizing, sizing.circuit(name)?, &mut order, &mut Vec::new())?;
    netlist::file(&order, source)
}

fn below<'a>(
    sizing: &'a Sizing,
    circuit: &'a Circuit,
    order: &mut Vec<&'a Circuit>,
    path: &mut Vec<String>,
) -> Result<()> {
    if order.iter().any(|c| c.name == circuit.name) {
        return Ok(());
    }
    if path.contains(&circuit.name) {
        return Err(Error::Design(format!("{} places itself", circuit.name)));
    }
    path.push(circuit.name.clone());
    for instance in &circuit.instances {
        if let Part::Circuit(part) = &instance.part {
            below(sizing, sizing.circuit(part)?, order, path)?;
        }
    }
    path.pop();
    order.push(circuit);
    Ok(())
}

/// Everything the tool writes for one drawn cell, held in memory until all of it is made.
pub struct Views {
    pub cell: String,
    pub circuit: Circuit,
    pub layout: Library,
    pub netlist: String,
    pub gds: Vec<u8>,
    pub lef: String,
}

pub fn views(sizing: &Sizing, source: &str, name: &str) -> Result<Views> {
    pdk::model_library()?;
    let drawing = drawing(name)?;
    let circuit = circuit(sizing, name)?;
    let netlist = netlist(sizing, source, name)?;
    let layout = draw(sizing, name)?;
    let mut gds = Vec::new();
    layout
        .to_gds()
        .write(&mut gds)
        .map_err(|e| Error::Layout(format!("{name}: GDS not written: {e:?}")))?;
    let kinds: Vec<(&str, PortKind)> = circuit
        .ports
        .iter()
        .map(|port| (port.as_str(), (drawing.port_kind)(port)))
        .collect();
    let lef = lef::abstract_of(&layout, name, &kinds)?
        .to_string()
        .map_err(|e| Error::Layout(format!("{name}: LEF not written: {e:?}")))?;
    let lef = format!("# Written by captune_sizer build from {source}. Do not edit; rebuild with make.\n{lef}");
    Ok(Views {
        cell: name.into(),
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_cell_without_a_layout_is_refused() {
        let undrawn = CellKind {
            name: "nocell",
            drawing: None,
        };
        let error = drawing_of(&undrawn).err().unwrap().to_string();
        assert!(error.contains("cell 'nocell' has no layout yet"), "{error}");
        assert!(drawing_of(&dpccii::CELL).is_ok());
    }
}
