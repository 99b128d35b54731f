use std::path::PathBuf;

use crate::error::{Error, Result};

pub const KIT: &str = "sky130A";

// Database unit of every drawn coordinate: 1 nm.
pub const DBU_PER_UM: i32 = 1000;
/// Every drawn vertex lies on this grid, nm.
pub const MANUFACTURING_GRID: i32 = 5;

/// A size in um taken to the nearest point of the manufacturing grid.
pub fn on_grid(value_um: f64) -> f64 {
    let step = MANUFACTURING_GRID as f64 / DBU_PER_UM as f64;
    (value_um / step).round() * step
}

/// The next point of the manufacturing grid at or above `value_um`.
pub fn up_to_grid(value_um: f64) -> f64 {
    let step = MANUFACTURING_GRID as f64 / DBU_PER_UM as f64;
    (value_um / step - 1e-6).ceil() * step
}

pub fn root() -> Result<PathBuf> {
    match std::env::var_os("PDK_ROOT") {
        Some(value) if !value.is_empty() => Ok(PathBuf::from(value)),
        _ => Err(Error::Pdk(
            "PDK_ROOT is not set; it must name the folder that holds sky130A".into(),
        )),
    }
}

pub fn model_library() -> Result<PathBuf> {
    let path = root()?.join(KIT).join("libs.tech/combined/sky130.lib.spice");
    if path.is_file() {
        Ok(path)
    } else {
        Err(Error::Pdk(format!("model library {} is missing", path.display())))
    }
}

// PROCESS CORNERS
pub const PROCESS_CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

pub fn check_kit(name: &str) -> Result<()> {
    if name == KIT {
        Ok(())
    } else {
        Err(Error::Pdk(format!(
            "unknown process kit '{name}'; only {KIT} is supported"
        )))
    }
}

// GDS LAYERS
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

const fn layer(number: i16, datatype: i16) -> Layer {
    Layer { number, datatype }
}

pub const NWELL: Layer = layer(64, 20);
pub const DIFF: Layer = layer(65, 20);
pub const TAP: Layer = layer(65, 44);
pub const POLY: Layer = layer(66, 20);
pub const LICON: Layer = layer(66, 44);
pub const LI: Layer = layer(67, 20);
pub const MCON: Layer = layer(67, 44);
pub const MET1: Layer = layer(68, 20);
pub const VIA: Layer = layer(68, 44);
pub const MET2: Layer = layer(69, 20);
pub const VIA2: Layer = layer(69, 44);
pub const MET3: Layer = layer(70, 20);
pub const VIA3: Layer = layer(70, 44);
pub const MET4: Layer = layer(71, 20);
pub const CAPM: Layer = layer(89, 44);
pub const NSDM: Layer = layer(93, 44);
pub const PSDM: Layer = layer(94, 20);
pub const NPC: Layer = layer(95, 20);
/// Marks the body of a precision poly resistor between its contact heads.
pub const POLYRES: Layer = layer(66, 13);
/// Implant of res_high_po.
pub const RPM: Layer = layer(86, 20);
/// Implant of res_xhigh_po.
pub const URPM: Layer = layer(79, 20);
pub const BOUNDARY: Layer = layer(235, 4);

/// Pin purpose of a routing layer, which also takes its labels.
pub fn pin_layer(metal: Layer) -> Option<Layer> {
    match metal {
        LI => Some(layer(67, 16)),
        MET1 => Some(layer(68, 16)),
        MET2 => Some(layer(69, 16)),
        MET3 => Some(layer(70, 16)),
        MET4 => Some(layer(71, 16)),
        _ => None,
    }
}

pub fn lef_name(metal: Layer) -> Option<&'static str> {
    match metal {
        LI => Some("li1"),
        MET1 => Some("met1"),
        MET2 => Some("met2"),
        MET3 => Some("met3"),
        MET4 => Some("met4"),
        _ => None,
    }
}

// DESIGN RULES
// Values in nm from the sky130 periphery rules, with the rule name beside each.
pub mod rule {
    pub const DIFF_WIDTH: i32 = 150; // difftap.1
    pub const DIFF_SPACE: i32 = 270; // difftap.3
    pub const POLY_WIDTH: i32 = 150; // poly.1a
    pub const POLY_SPACE: i32 = 210; // poly.2
    pub const POLY_DIFF_SPACE: i32 = 75; // poly.4
    pub const DIFF_PAST_POLY: i32 = 250; // poly.7
    pub const POLY_PAST_DIFF: i32 = 130; // poly.8
    pub const CONTACT: i32 = 170; // licon.1, ct.1
    pub const LICON_SPACE: i32 = 170; // licon.2
    pub const DIFF_ENCLOSE_LICON: i32 = 60; // licon.5a, licon.5c
    pub const TAP_ENCLOSE_LICON: i32 = 120; // licon.7
    pub const POLY_ENCLOSE_LICON: i32 = 80; // licon.8, licon.8a
    pub const LICON_GATE_SPACE: i32 = 55; // licon.11
    pub const POLY_LICON_DIFF_SPACE: i32 = 190; // licon.14
    pub const NPC_ENCLOSE_LICON: i32 = 100; // licon.15
    pub const LI_WIDTH: i32 = 170; // li.1
    pub const LI_SPACE: i32 = 170; // li.3
    pub const LI_ENCLOSE_LICON_END: i32 = 80; // li.5
    pub const MCON_SPACE: i32 = 190; // ct.2
    pub const MET1_ENCLOSE_MCON: i32 = 30; // m1.4
    pub const MET1_ENCLOSE_MCON_END: i32 = 60; // m1.5
    pub const MET1_WIDTH: i32 = 140; // m1.1
    pub const MET1_SPACE: i32 = 140; // m1.2
    pub const VIA: i32 = 150; // via.1a
    pub const VIA_SPACE: i32 = 170; // via.2
    pub const MET1_ENCLOSE_VIA: i32 = 55; // via.4a
    pub const MET1_ENCLOSE_VIA_END: i32 = 85; // via.5a
    pub const MET2_WIDTH: i32 = 140; // m2.1
    pub const MET2_SPACE: i32 = 140; // m2.2
    pub const MET2_ENCLOSE_VIA: i32 = 55; // m2.4
    pub const MET2_ENCLOSE_VIA_END: i32 = 85; // m2.5
    pub const IMPLANT_WIDTH: i32 = 380; // nsd.1, psd.1
    pub const IMPLANT_ENCLOSE_DIFF: i32 = 125; // nsd.5a, psd.5a
    pub const NWELL_ENCLOSE_PDIFF: i32 = 180; // difftap.8
    pub const NWELL_ENCLOSE_NTAP: i32 = 180; // difftap.10
    pub const NWELL_SPACE: i32 = 1270; // nwell.2a
    pub const NDIFF_NWELL_SPACE: i32 = 340; // difftap.9
    pub const VIA2: i32 = 200; // via2.1a
    pub const VIA2_SPACE: i32 = 200; // via2.2
    pub const MET2_ENCLOSE_VIA2_END: i32 = 85; // via2.5
    pub const MET3_WIDTH: i32 = 300; // m3.1
    pub const MET3_SPACE: i32 = 300; // m3.2
    pub const MET3_ENCLOSE_VIA2: i32 = 65; // m3.4
    pub const VIA3: i32 = 200; // via3.1
    pub const VIA3_SPACE: i32 = 200; // via3.2
    pub const MET3_ENCLOSE_VIA3_END: i32 = 90; // via3.5
    pub const MET4_WIDTH: i32 = 300; // m4.1
    pub const MET4_SPACE: i32 = 300; // m4.2
    pub const MET4_ENCLOSE_VIA3: i32 = 65; // m4.3
    pub const CAPM_ENCLOSE_VIA3: i32 = 140; // capm.4
    pub const CAPM_VIA3_SPACE: i32 = 140; // capm.5
    pub const MET3_ENCLOSE_CAPM: i32 = 140; // capm.3
    /// From a capm edge to metal 3 of another net: 1.2 um from the plate
    /// (capm.2b) and 1.34 um in Magic's rules (capm.11).
    pub const CAPM_MET3_SPACE: i32 = 1340;

    // Drawn width of a source or drain strip: a contact with 60 nm to the gate on each side.
    pub const SOURCE_DRAIN: i32 = 290;
}

// DEVICE LIMITS
pub struct MosLimits {
    pub min_w: f64,
    pub min_l: f64,
}

pub const NFET_01V8: MosLimits = MosLimits {
    min_w: 0.42,
    min_l: 0.15,
};
pub const PFET_01V8: MosLimits = MosLimits {
    min_w: 0.42,
    min_l: 0.15,
};

/// Vt mismatch per square root of gate area, V um.
pub const NFET_01V8_AVT: f64 = 3.356e-3;
pub const PFET_01V8_AVT: f64 = 5.856e-3;

/// Body widths of the kit's poly resistors, in um.
pub const POLY_RESISTOR_WIDTHS: [f64; 5] = [0.35, 0.69, 1.41, 2.85, 5.73];
pub const POLY_RESISTOR_MIN_L: f64 = 0.5;
pub const MIM_MIN_SIDE: f64 = 2.0;
/// Emitter sides of the kit's pnp_05v5 devices, in um.
pub const PNP_05V5_SIDES: [f64; 2] = [0.68, 3.40];
