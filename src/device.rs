use std::fmt::Write;

use crate::error::{Error, Result};
use crate::pdk;

// MOS
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mos {
    /// Total width of all fingers, in um, as the kit's `w`.
    pub w: f64,
    pub l: f64,
    pub fingers: u32,
    pub multiplier: u32,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Nfet01v8(pub Mos);

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pfet01v8(pub Mos);

impl Mos {
    fn checked(self, model: &str, limits: &pdk::MosLimits) -> Result<Self> {
        if self.fingers == 0 || self.multiplier == 0 {
            return Err(Error::Device(format!(
                "{model}: fingers and multiplier must be at least 1"
            )));
        }
        let finger_w = self.w / self.fingers as f64;
        if !(finger_w >= limits.min_w - 1e-9) {
            return Err(Error::Device(format!(
                "{model}: finger width {finger_w} um is below the kit minimum of {} um",
                limits.min_w
            )));
        }
        if !(self.l >= limits.min_l - 1e-9) {
            return Err(Error::Device(format!(
                "{model}: length {} um is below the kit minimum of {} um",
                self.l, limits.min_l
            )));
        }
        Ok(self)
    }

    pub fn finger_w(&self) -> f64 {
        self.w / self.fingers as f64
    }

    /// Kit parameters with diffusion areas and perimeters of the drawn fingers,
    /// whose outer strips are sources.
    fn parameters(&self) -> String {
        let strip = pdk::rule::SOURCE_DRAIN as f64 / pdk::DBU_PER_UM as f64;
        let finger = self.finger_w();
        let drains = ((self.fingers + 1) / 2) as f64;
        let sources = ((self.fingers + 2) / 2) as f64;
        let mut text = format!("L={} W={} nf={}", number(self.l), number(self.w), self.fingers);
        write!(
            text,
            " ad={} as={} pd={} ps={} nrd={} nrs={} sa=0 sb=0 sd=0",
            number(drains * finger * strip),
            number(sources * finger * strip),
            number(2.0 * drains * (finger + strip)),
            number(2.0 * sources * (finger + strip)),
            number(strip / self.w),
            number(strip / self.w),
        )
        .unwrap();
        text
    }
}

impl Nfet01v8 {
    pub const MODEL: &'static str = "sky130_fd_pr__nfet_01v8";

    pub fn new(w: f64, l: f64, fingers: u32, multiplier: u32) -> Result<Self> {
        Mos {
            w,
            l,
            fingers,
            multiplier,
        }
        .checked(Self::MODEL, &pdk::NFET_01V8)
        .map(Nfet01v8)
    }
}

impl Pfet01v8 {
    pub const MODEL: &'static str = "sky130_fd_pr__pfet_01v8";

    pub fn new(w: f64, l: f64, fingers: u32, multiplier: u32) -> Result<Self> {
        Mos {
            w,
            l,
            fingers,
            multiplier,
        }
        .checked(Self::MODEL, &pdk::PFET_01V8)
        .map(Pfet01v8)
    }
}

// POLY RESISTORS
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Resistor {
    pub w: f64,
    pub l: f64,
    pub multiplier: u32,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ResHighPo(pub Resistor);

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ResXhighPo(pub Resistor);

impl Resistor {
    fn checked(self, model: &str) -> Result<Self> {
        // The kit's width subcircuits pass mult on for mismatch but ngspice
        // does not carry m through them, so parallel resistors are drawn
        // and listed as instances of their own.
        if self.multiplier != 1 {
            return Err(Error::Device(format!(
                "{model}: multiplier must be 1; repeat the instance instead"
            )));
        }
        if !pdk::POLY_RESISTOR_WIDTHS.iter().any(|w| (w - self.w).abs() < 1e-9) {
            return Err(Error::Device(format!(
                "{model}: width {} um is not one of the kit's widths {:?} um",
                self.w,
                pdk::POLY_RESISTOR_WIDTHS
            )));
        }
        if !(self.l >= pdk::POLY_RESISTOR_MIN_L - 1e-9) {
            return Err(Error::Device(format!(
                "{model}: length {} um is below the kit minimum of {} um",
                self.l,
                pdk::POLY_RESISTOR_MIN_L
            )));
        }
        Ok(self)
    }
}

impl Resistor {
    /// The kit's subcircuit of this width, which Magic also extracts, so
    /// the width is in the name and the line carries L alone.
    fn model(&self, family: &str) -> String {
        format!("{family}_{}", format!("{:.2}", self.w).replace('.', "p"))
    }
}

impl ResHighPo {
    pub const MODEL: &'static str = "sky130_fd_pr__res_high_po";

    pub fn new(w: f64, l: f64, multiplier: u32) -> Result<Self> {
        Resistor { w, l, multiplier }.checked(Self::MODEL).map(ResHighPo)
    }
}

impl ResXhighPo {
    pub const MODEL: &'static str = "sky130_fd_pr__res_xhigh_po";

    pub fn new(w: f64, l: f64, multiplier: u32) -> Result<Self> {
        Resistor { w, l, multiplier }.checked(Self::MODEL).map(ResXhighPo)
    }
}

// MIM CAPACITOR
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CapMimM3 {
    pub w: f64,
    pub l: f64,
    pub multiplier: u32,
}

impl CapMimM3 {
    pub const MODEL: &'static str = "sky130_fd_pr__cap_mim_m3_1";

    pub fn new(w: f64, l: f64, multiplier: u32) -> Result<Self> {
        if multiplier == 0 {
            return Err(Error::Device(format!("{}: multiplier must be at least 1", Self::MODEL)));
        }
        if !(w >= pdk::MIM_MIN_SIDE - 1e-9 && l >= pdk::MIM_MIN_SIDE - 1e-9) {
            return Err(Error::Device(format!(
                "{}: {w} um by {l} um is below the kit minimum side of {} um",
                Self::MODEL,
                pdk::MIM_MIN_SIDE
            )));
        }
        Ok(CapMimM3 { w, l, multiplier })
    }
}

// PNP
/// The kit's pnp_05v5 comes in two drawn emitters, each a model of its own.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pnp05v5 {
    pub w: f64,
    pub l: f64,
    pub multiplier: u32,
}

impl Pnp05v5 {
    pub fn new(w: f64, l: f64, multiplier: u32) -> Result<Self> {
        if multiplier == 0 {
            return Err(Error::Device(
                "sky130_fd_pr__pnp_05v5: multiplier must be at least 1".into(),
            ));
        }
        let known = pdk::PNP_05V5_SIDES
            .iter()
            .any(|side| (side - w).abs() < 1e-9 && (side - l).abs() < 1e-9);
        if !known {
            return Err(Error::Device(format!(
                "sky130_fd_pr__pnp_05v5: emitter {w} um by {l} um is not one of the kit's squares {:?} um",
                pdk::PNP_05V5_SIDES
            )));
        }
        Ok(Pnp05v5 { w, l, multiplier })
    }

    pub fn model(&self) -> String {
        let side = format!("{:.2}", self.w).replace('.', "p");
        format!("sky130_fd_pr__pnp_05v5_W{side}L{side}")
    }
}

// ANY KIT DEVICE
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Device {
    Nfet01v8(Nfet01v8),
    Pfet01v8(Pfet01v8),
    ResHighPo(ResHighPo),
    ResXhighPo(ResXhighPo),
    CapMimM3(CapMimM3),
    Pnp05v5(Pnp05v5),
}

impl Device {
    pub fn model(&self) -> String {
        match self {
            Device::Nfet01v8(_) => Nfet01v8::MODEL.into(),
            Device::Pfet01v8(_) => Pfet01v8::MODEL.into(),
            Device::ResHighPo(ResHighPo(res)) => res.model(ResHighPo::MODEL),
            Device::ResXhighPo(ResXhighPo(res)) => res.model(ResXhighPo::MODEL),
            Device::CapMimM3(_) => CapMimM3::MODEL.into(),
            Device::Pnp05v5(pnp) => pnp.model(),
        }
    }

    /// Terminal names in the kit subcircuit's order.
    pub fn terminals(&self) -> &'static [&'static str] {
        match self {
            Device::Nfet01v8(_) | Device::Pfet01v8(_) => &["d", "g", "s", "b"],
            Device::ResHighPo(_) | Device::ResXhighPo(_) => &["r0", "r1", "b"],
            Device::CapMimM3(_) => &["c0", "c1"],
            Device::Pnp05v5(_) => &["c", "b", "e"],
        }
    }

    pub fn multiplier(&self) -> u32 {
        match self {
            Device::Nfet01v8(Nfet01v8(mos)) | Device::Pfet01v8(Pfet01v8(mos)) => mos.multiplier,
            Device::ResHighPo(ResHighPo(res)) | Device::ResXhighPo(ResXhighPo(res)) => res.multiplier,
            Device::CapMimM3(cap) => cap.multiplier,
            Device::Pnp05v5(pnp) => pnp.multiplier,
        }
    }

    pub fn mos(&self) -> Option<&Mos> {
        match self {
            Device::Nfet01v8(Nfet01v8(mos)) | Device::Pfet01v8(Pfet01v8(mos)) => Some(mos),
            _ => None,
        }
    }

    /// One ngspice line. The kit's `mult` scales the mismatch and `m` multiplies
    /// the device, so both are written, as the kit's own schematic symbols do.
    pub fn spice_line(&self, name: &str, nets: &[String]) -> Result<String> {
        if nets.len() != self.terminals().len() {
            return Err(Error::Device(format!(
                "{name}: {} takes {} nets, {} given",
                self.model(),
                self.terminals().len(),
                nets.len()
            )));
        }
        let parameters = match self {
            Device::Nfet01v8(Nfet01v8(mos)) | Device::Pfet01v8(Pfet01v8(mos)) => mos.parameters(),
            Device::ResHighPo(ResHighPo(res)) | Device::ResXhighPo(ResXhighPo(res)) => {
                format!("L={}", number(res.l))
            }
            Device::CapMimM3(cap) => format!("W={} L={}", number(cap.w), number(cap.l)),
            Device::Pnp05v5(_) => String::new(),
        };
        let multiplier = self.multiplier();
        let mut line = format!("X{name} {} {}", nets.join(" "), self.model());
        if !parameters.is_empty() {
            line.push(' ');
            line.push_str(&parameters);
        }
        write!(line, " mult={multiplier} m={multiplier}").unwrap();
        Ok(line)
    }
}

/// A number as ngspice reads it, with no trailing zeros.
pub fn number(value: f64) -> String {
    let text = format!("{value:.6}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".into()
    } else {
        text.into()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn nfet_line_has_kit_parameters() {
        let fet = Device::Nfet01v8(Nfet01v8::new(19.0, 1.0, 2, 1).unwrap());
        let nets: Vec<String> = ["d", "g", "s", "b"].iter().map(|s| s.to_string()).collect();
        let line = fet.spice_line("M1", &nets).unwrap();
        assert!(
            line.starts_with("XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=19 nf=2 "),
            "{line}"
        );
        assert!(line.ends_with("mult=1 m=1"), "{line}");
    }

    #[test]
    fn finger_just_below_minimum_fails() {
        assert!(Nfet01v8::new(0.42, 0.15, 1, 1).is_ok());
        let error = Nfet01v8::new(0.83, 0.15, 2, 1).unwrap_err().to_string();
        assert!(error.contains("below the kit minimum"), "{error}");
        assert!(Pfet01v8::new(0.42, 0.149, 1, 1).is_err());
    }

    #[test]
    fn resistor_width_must_be_a_kit_width() {
        assert!(ResHighPo::new(0.35, 0.5, 1).is_ok());
        assert!(ResHighPo::new(0.34, 10.0, 1).is_err());
        assert!(ResXhighPo::new(0.69, 0.49, 1).is_err());
        assert!(ResHighPo::new(0.69, 10.0, 2).is_err());
    }

    #[test]
    fn resistor_line_names_its_width() {
        let nets: Vec<String> = ["a", "b", "vss"].iter().map(|s| s.to_string()).collect();
        let high = Device::ResHighPo(ResHighPo::new(0.69, 4.785, 1).unwrap());
        assert_eq!(
            high.spice_line("R1", &nets).unwrap(),
            "XR1 a b vss sky130_fd_pr__res_high_po_0p69 L=4.785 mult=1 m=1"
        );
        let xhigh = Device::ResXhighPo(ResXhighPo::new(0.35, 20.0, 1).unwrap());
        assert_eq!(xhigh.model(), "sky130_fd_pr__res_xhigh_po_0p35");
    }

    #[test]
    fn mim_and_pnp_limits() {
        assert!(CapMimM3::new(2.0, 2.0, 1).is_ok());
        assert!(CapMimM3::new(1.99, 2.0, 1).is_err());
        assert_eq!(
            Pnp05v5::new(0.68, 0.68, 1).unwrap().model(),
            "sky130_fd_pr__pnp_05v5_W0p68L0p68"
        );
        assert_eq!(
            Pnp05v5::new(3.4, 3.4, 1).unwrap().model(),
            "sky130_fd_pr__pnp_05v5_W3p40L3p40"
        );
        assert!(Pnp05v5::new(1.0, 1.0, 1).is_err());
    }

    #[test]
    fn wrong_net_count_fails() {
        let cap = Device::CapMimM3(CapMimM3::new(10.0, 10.0, 1).unwrap());
        assert!(cap.spice_line("C1", &["a".to_string()]).is_err());
    }
}
