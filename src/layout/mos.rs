use super::{spread, Cell, Rect};
use crate::device::Mos;
use crate::error::{Error, Result};
use crate::pdk::{self, rule};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

/// Where the router meets a drawn transistor, in the cell's coordinates.
#[derive(Clone, Debug, PartialEq)]
pub struct MosTerminals {
    /// Metal 1 over each source or drain strip, left to right; even ones are sources.
    pub strips: Vec<Rect>,
    /// Metal 1 bar over the gate contacts.
    pub gate: Rect,
    pub diffusion: Rect,
}

/// Width of the metal 1 over a strip. It takes a via with the side
/// enclosure across and the end enclosure along it, and leaves metal 1
/// space between the strips of a 0.15 um gate.
pub const STRIP_METAL: i32 = rule::VIA + 2 * rule::MET1_ENCLOSE_VIA;

pub fn to_grid(value_um: f64, what: &str) -> Result<i32> {
    let nm = (value_um * pdk::DBU_PER_UM as f64).round() as i32;
    if (value_um * pdk::DBU_PER_UM as f64 - nm as f64).abs() > 1e-6 || nm % pdk::MANUFACTURING_GRID != 0 {
        return Err(Error::Layout(format!("{what} of {value_um} um is off the 5 nm grid")));
    }
    Ok(nm)
}

/// A transistor with vertical fingers: the gates join in a poly bar above
/// the diffusion, and every strip is contacted up to metal 1.
pub fn draw(name: &str, mos: &Mos, polarity: Polarity) -> Result<(Cell, MosTerminals)> {
    let finger_w = to_grid(mos.finger_w(), "finger width")?;
    let length = to_grid(mos.l, "gate length")?;
    let fingers = mos.fingers as i32;
    let strip = rule::SOURCE_DRAIN;
    let mut cell = Cell::new(name);

    // DIFFUSION AND IMPLANT
    let diffusion = Rect::new(0, 0, fingers * length + (fingers + 1) * strip, finger_w);
    cell.add(pdk::DIFF, diffusion);
    let implant = diffusion.grow(rule::IMPLANT_ENCLOSE_DIFF);
    match polarity {
        Polarity::N => cell.add(pdk::NSDM, implant),
        Polarity::P => {
            cell.add(pdk::PSDM, implant);
            cell.add(pdk::NWELL, diffusion.grow(180));
        }
    }

    // GATES
    let bar_bottom = finger_w + 250;
    let bar_top = bar_bottom + rule::CONTACT + 2 * rule::POLY_ENCLOSE_LICON;
    let gate_x: Vec<i32> = (0..fingers).map(|k| strip + k * (strip + length)).collect();
    for &x in &gate_x {
        cell.add(pdk::POLY, Rect::new(x, -rule::POLY_PAST_DIFF, x + length, bar_bottom));
    }
    let overhang = (rule::POLY_ENCLOSE_LICON + (rule::CONTACT - length) / 2).max(0);
    let bar = Rect::new(
        gate_x[0] - overhang,
        bar_bottom,
        gate_x[gate_x.len() - 1] + length + overhang,
        bar_top,
    );
    cell.add(pdk::POLY, bar);

    let contact_y = bar_bottom + rule::POLY_ENCLOSE_LICON;
    let mut gate_contacts = Vec::new();
    for &x in &gate_x {
        let contact_x = x + (length - rule::CONTACT) / 2;
        let contact = Rect::new(
            contact_x,
            contact_y,
            contact_x + rule::CONTACT,
            contact_y + rule::CONTACT,
        );
        cell.add(pdk::LICON, contact);
        cell.add(pdk::MCON, contact);
        gate_contacts.push(contact);
    }
    let first = gate_contacts[0];
    let last = gate_contacts[gate_contacts.len() - 1];
    let contacts = first.union(&last);
    cell.add(pdk::NPC, contacts.grow(rule::NPC_ENCLOSE_LICON));
    cell.add(
        pdk::LI,
        Rect::new(
            contacts.x0 - rule::LI_ENCLOSE_LICON_END,
            contacts.y0,
            contacts.x1 + rule::LI_ENCLOSE_LICON_END,
            contacts.y1,
        ),
    );
    let gate = Rect::new(
        contacts.x0 - rule::MET1_ENCLOSE_MCON_END,
        contacts.y0 - rule::MET1_ENCLOSE_MCON_END,
        contacts.x1 + rule::MET1_ENCLOSE_MCON_END,
        contacts.y1 + rule::MET1_ENCLOSE_MCON_END,
    );
    cell.add(pdk::MET1, gate);

    // SOURCE AND DRAIN STRIPS
    let mut strips = Vec::new();
    for k in 0..=fingers {
        let x0 = k * (strip + length);
        let centre = x0 + strip / 2;
        let rows = spread(
            rule::DIFF_ENCLOSE_LICON + 20,
            finger_w - rule::DIFF_ENCLOSE_LICON - 20,
            rule::CONTACT,
            rule::LICON_SPACE,
        );
        if rows.is_empty() {
            return Err(Error::Layout(format!("{name}: finger too narrow for a contact")));
        }
        let contact_x = centre - rule::CONTACT / 2;
        for &y in &rows {
            cell.add(
                pdk::LICON,
                Rect::new(contact_x, y, contact_x + rule::CONTACT, y + rule::CONTACT),
            );
        }
        let local = Rect::new(
            contact_x,
            rows[0] - rule::LI_ENCLOSE_LICON_END,
            contact_x + rule::CONTACT,
            rows[rows.len() - 1] + rule::CONTACT + rule::LI_ENCLOSE_LICON_END,
        );
        cell.add(pdk::LI, local);
        let vias = spread(local.y0, local.y1, rule::CONTACT, rule::MCON_SPACE);
        for &y in &vias {
            cell.add(
                pdk::MCON,
                Rect::new(contact_x, y, contact_x + rule::CONTACT, y + rule::CONTACT),
            );
        }
        let metal = Rect::new(
            centre - STRIP_METAL / 2,
            vias[0] - rule::MET1_ENCLOSE_MCON_END,
            centre - STRIP_METAL / 2 + STRIP_METAL,
            vias[vias.len() - 1] + rule::CONTACT + rule::MET1_ENCLOSE_MCON_END,
        );
        cell.add(pdk::MET1, metal);
        strips.push(metal);
    }

    Ok((
        cell,
        MosTerminals {
            strips,
            gate,
            diffusion,
        },
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unit_has_one_strip_more_than_fingers() {
        let mos = Mos {
            w: 19.0,
            l: 1.0,
            fingers: 2,
            multiplier: 1,
        };
        let (cell, terminals) = draw("unit", &mos, Polarity::N).unwrap();
        assert_eq!(terminals.strips.len(), 3);
        assert_eq!(terminals.diffusion.height(), 9500);
        assert_eq!(cell.shapes_on(pdk::POLY).count(), 3);
    }

    #[test]
    fn off_grid_length_fails() {
        let mos = Mos {
            w: 19.0,
            l: 1.002,
            fingers: 2,
            multiplier: 1,
        };
        assert!(draw("unit", &mos, Polarity::N).is_err());
    }
}
