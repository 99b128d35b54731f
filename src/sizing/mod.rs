use crate::cells::bias::{self, BiasDevices};
use crate::cells::ccii::{self, CciiDevices};
use crate::cells::cdn;
use crate::cells::cmfb::{self, CmfbDevices};
use crate::cells::inverter;
use crate::circuit::Circuit;
use crate::design::{CciiChoice, Design, OutputPoint, Role};
use crate::device::{CapMimM3, Device, Nfet01v8, Pfet01v8, ResHighPo, ResXhighPo};
use crate::dpccii;
use crate::error::{Error, Result};
use crate::gmid::passives::{PassiveCorner, Passives, Resistor};
use crate::gmid::{self, Bias, Given, Point, Tables, DRAIN_VOLTAGES};
use crate::limits::{Corner, Limits};
use crate::pdk;

pub mod budget;
pub mod check;
pub mod model;
pub mod report;
pub mod search;

pub const NOMINAL_VDD: f64 = 1.8;
const TYPICAL: (&str, i32) = ("tt", 27);
/// Capacitance at each X of the follower bench, F.
pub const X_LOAD: f64 = 1e-12;
/// Width of every finger, um, as in the tables.
const FINGER: f64 = gmid::WIDTH;
/// Width of the xhigh_po bias resistors, um.
const BIAS_RESISTOR_WIDTH: f64 = 0.35;
/// Longest straight segment of a drawn poly resistor, um.
const LONGEST_SEGMENT: f64 = 30.0;
/// Width of the nulling resistors, um; the narrowest width's heads alone
/// come to almost 1 kOhm.
const NULLING_WIDTH: f64 = 0.69;

// PREDICTIONS
/// How the operating-point check holds a device.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Held {
    /// gm and ID against the prediction.
    Current,
    /// On-resistance against the unit's R_u.
    Ladder,
    /// Sized by W/L only.
    Inverter,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Prediction {
    pub cell: String,
    pub instance: String,
    pub held: Held,
    pub device: Device,
    pub id: f64,
    pub gm: f64,
    pub gm_id: f64,
    pub vdsat: f64,
}

/// A sized MOS: its kit device and its operating point at tt.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sized {
    pub device: Device,
    pub current: f64,
    pub point: Point,
    pub l: f64,
    pub width: f64,
    /// Bias of the tt prediction.
    pub vds: f64,
    pub vsb: f64,
}

/// The passives of one CCII half at a corner over their values at tt.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PassiveFactors {
    pub compensation: f64,
    pub coupling: f64,
    pub nulling: f64,
}

/// The two matched halves of one CCII, with what its model needs.
#[derive(Clone, Debug, PartialEq)]
pub struct Ccii {
    pub name: String,
    pub choice: CciiChoice,
    pub output: OutputPoint,
    pub tail: Sized,
    pub pair: Sized,
    pub fold: Sized,
    pub cascode_n: Sized,
    pub load: Sized,
    pub cascode_p: Sized,
    pub sink: Sized,
    pub source: Sized,
    pub source_cascode: Sized,
    pub replica: Sized,
    pub replica_cascode: Sized,
    pub replica_feed: Sized,
    pub coupling: f64,
    pub coupling_side: f64,
    pub bias_length: f64,
    pub compensation: f64,
    pub nulling: f64,
    /// Cc, coupling capacitor and nulling resistor at each corner over tt.
    pub passive_factors: Vec<(String, PassiveFactors)>,
    pub devices: CciiDevices,
}

/// The ladder unit and its input resistance at every corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Ladder {
    pub unit: Nfet01v8,
    /// R_u times W at tt, Ohm m.
    pub resistance_width: f64,
    pub resistance: Vec<(String, f64)>,
}

/// Everything the sizer decides, and the circuits it gives.
#[derive(Clone, Debug)]
pub struct Sizing {
    pub design: Design,
    pub corners: Vec<Corner>,
    pub rows: Rows,
    pub ladder: Ladder,
    /// The res_high_po segment of which rx holds two and each rs one.
    pub segment: ResHighPo,
    /// The segment at tt, Ohm.
    pub segment_resistance: f64,
    /// rx at tt, two ladder units and two segments, Ohm.
    pub rx: f64,
    /// Factor of the segment at each corner against tt.
    pub resistor_factor: Vec<(String, f64)>,
    pub ccii_in: Ccii,
    pub ccii_out: Ccii,
    pub bias: Vec<(String, Sized)>,
    pub cmfb: Vec<(String, Sized)>,
    pub inverter: (Nfet01v8, Pfet01v8),
    pub circuits: Vec<Circuit>,
    pub predictions: Vec<Prediction>,
    /// The candidates for the output devices of ccii_in, where the design
    /// file asks for a search.
    pub search: Option<search::Search>,
    /// The alpha mismatch line fitted to the bench, where the design file
    /// gives its runs.
    pub mismatch_fit: Option<search::MismatchFit>,
    /// The Z offset budget against each z_offset run of the design file.
    pub offset_runs: Vec<search::OffsetComparison>,
    /// The candidates for rx and the one taken.
    pub rx_choice: Option<RxChoice>,
}

impl Sizing {
    pub fn circuit(&self, name: &str) -> Result<&Circuit> {
        self.circuits
            .iter()
            .find(|c| c.name == name)
            .ok_or_else(|| Error::Design(format!("no cell {name} in the sized design")))
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|c| c.name == name)
            .ok_or_else(|| Error::Design(format!("no corner {name} in the limits")))
    }

    pub fn resistor_factor(&self, corner: &str) -> Result<f64> {
        at_corner(&self.resistor_factor, corner, "res_high_po factor")
    }

    pub fn unit_resistance(&self, corner: &str) -> Result<f64> {
        at_corner(&self.ladder.resistance, corner, "ladder unit resistance")
    }

    /// rx at a corner, where it spreads with R_u and the poly, Ohm.
    pub fn rx_at(&self, corner: &str) -> Result<f64> {
        Ok(2.0 * half_rx(&self.ladder, &self.resistor_factor, self.segment_resistance, corner)?)
    }
}

/// Half of rx at a corner: one ladder unit and one segment, Ohm.
pub fn half_rx(ladder: &Ladder, factors: &[(String, f64)], segment: f64, corner: &str) -> Result<f64> {
    let unit = at_corner(&ladder.resistance, corner, "ladder unit resistance")?;
    Ok(unit + segment * at_corner(factors, corner, "res_high_po factor")?)
}

/// A figure that the sizer keeps per corner; a corner it lacks is an error.
pub fn at_corner<T: Copy>(list: &[(String, T)], corner: &str, what: &str) -> Result<T> {
    list.iter()
        .find(|(name, _)| name == corner)
        .map(|(_, value)| *value)
        .ok_or_else(|| Error::Design(format!("no {what} at corner {corner}")))
}

// SIZER
struct Sizer<'a> {
    tables: &'a mut Tables,
    design: &'a Design,
}

/// Each finger is drawn on the manufacturing grid, so W is a whole number of grid fingers.
fn kit_mos(device: gmid::Device, width: f64, l: f64) -> Result<Device> {
    let fingers = (width / FINGER).ceil().max(1.0) as u32;
    let width = pdk::on_grid(width / fingers as f64) * fingers as f64;
    Ok(match device {
        gmid::Device::Nfet => Device::Nfet01v8(Nfet01v8::new(width, l, fingers, 1)?),
        gmid::Device::Pfet => Device::Pfet01v8(Pfet01v8::new(width, l, fingers, 1)?),
    })
}

fn clamp_drain(vds: f64) -> f64 {
    vds.clamp(DRAIN_VOLTAGES[0], DRAIN_VOLTAGES[DRAIN_VOLTAGES.len() - 1])
}

impl Sizer<'_> {
    fn lookup(&mut self, device: gmid::Device, l: f64, vds: f64, vsb: f64, given: Given) -> Result<Point> {
        let bias = Bias {
            l: l * 1e-6,
            vds: clamp_drain(vds),
            vsb,
        };
        self.tables.lookup(device, TYPICAL.0, TYPICAL.1, &bias, given)
    }

    /// A device of a role at a current: its density comes from gm/ID at tt.
    fn by_role(&mut self, device: gmid::Device, role: Role, current: f64, vds: f64, vsb: f64) -> Result<Sized> {
        let point = self.lookup(device, role.l, vds, vsb, Given::GmId(role.gm_id))?;
        self.at_density(device, role.l, point.id_w, current, vds, vsb)
    }

    fn at_density(
        &mut self,
        device: gmid::Device,
        l: f64,
        density: f64,
        current: f64,
        vds: f64,
        vsb: f64,
    ) -> Result<Sized> {
        let width = current / density * 1e6;
        let kit = kit_mos(device, width, l)?;
        let drawn = kit.mos().map_or(width, |m| m.w);
        let point = self.lookup(device, l, vds, vsb, Given::Density(current / drawn * 1e6))?;
        Ok(Sized {
            device: kit,
            current,
            point,
            l,
            width: drawn,
            vds: clamp_drain(vds),
            vsb,
        })
    }

    /// A diode whose gate voltage is `vgs` at `current`, at the first table
    /// length from `l` up that makes it at least 1 um wide.
    fn diode(&mut self, device: gmid::Device, l: f64, vgs: f64, current: f64) -> Result<Sized> {
        for length in gmid::LENGTHS.iter().copied().filter(|&length| length >= l) {
            let point = self.lookup(device, length, vgs, 0.0, Given::Vgs(vgs))?;
            if current / point.id_w * 1e6 >= 1.0 {
                return self.at_density(device, length, point.id_w, current, vgs, 0.0);
            }
        }
        Err(Error::Design(format!(
            "a {} diode at {vgs:.3} V and {current:e} A stays narrower than 1 um up to L = {} um",
            device.name(),
            gmid::LENGTHS[gmid::LENGTHS.len() - 1]
        )))
    }

    /// A device on the gate line of `reference` at another length, sized by
    /// the density that the reference's gate voltage gives at that length.
    fn mirrored(&mut self, device: gmid::Device, reference: &Sized, l: f64, current: f64, vds: f64) -> Result<Sized> {
        let point = self.lookup(device, l, reference.vds, 0.0, Given::Vgs(reference.point.vgs))?;
        self.at_density(device, l, point.id_w, current, vds, 0.0)
    }

    /// A device scaled from another at the same density and length.
    fn scaled(&mut self, device: gmid::Device, from: &Sized, current: f64, vds: f64, vsb: f64) -> Result<Sized> {
        self.at_density(device, from.l, from.point.id_w, current, vds, vsb)
    }

    fn ccii(
        &mut self,
        name: &str,
        choice: &CciiChoice,
        output: &OutputPoint,
        passives: &Passives,
        corners: &[Corner],
        compensation: f64,
        rz: f64,
    ) -> Result<Ccii> {
        use gmid::Device::{Nfet, Pfet};
        let design = self.design;
        let roles = &design.roles;
        let vcm = design.signal.vcm;
        let half_tail = choice.tail / 2.0;

        let tail = self.by_role(Pfet, roles.source_p, choice.tail, design.input_pair.tail_vsd, 0.0)?;
        let density = choice.pair_density.unwrap_or(design.input_pair.density);
        let pair = self.at_density(Pfet, design.input_pair.l, density, half_tail, 1.0, 0.0)?;
        let fold_current = half_tail + choice.branch;
        let fold = match choice.fold_l {
            None => self.by_role(Nfet, roles.source_n, fold_current, roles.fold, 0.0)?,
            Some(l) => {
                // a longer fold sink sits on the same gate line, so its width comes from the line's voltage
                let line = self.lookup(Nfet, roles.source_n.l, 0.7, 0.0, Given::GmId(roles.source_n.gm_id))?;
                let point = self.lookup(Nfet, l, roles.fold, 0.0, Given::Vgs(line.vgs))?;
                self.at_density(Nfet, l, point.id_w, fold_current, roles.fold, 0.0)?
            }
        };
        let cascode_n = self.by_role(Nfet, roles.cascode_n, choice.branch, 0.4, roles.fold)?;
        let load = self.by_role(Pfet, choice.load.unwrap_or(roles.load_p), choice.branch, 0.3, 0.0)?;
        let cascode_p = self.by_role(Pfet, roles.cascode_p, choice.branch, 0.6, 0.2)?;
        let sink = self.by_role(Nfet, output.sink, output.quiescent, vcm, 0.0)?;
        let source = self.by_role(Pfet, output.source, output.quiescent, 0.3, 0.0)?;
        let source_cascode = self.by_role(Pfet, roles.cascode_p, output.quiescent, 1.0, 0.3)?;
        let replica_current = output.quiescent / choice.replica_ratio as f64;
        let replica = self.scaled(Pfet, &source, replica_current, 0.3, 0.0)?;
        let replica_cascode = self.scaled(Pfet, &source_cascode, replica_current, 0.9, 0.3)?;
        let replica_feed = self.by_role(Nfet, roles.source_n, replica_current, 0.5, 0.0)?;

        let nominal = PassiveCorner::Nominal;
        let coupling_side = passives.side_for(nominal, TYPICAL.1, choice.coupling)?;
        let (bias_segments, bias_length) = passives.segments_for(
            Resistor::XhighPo,
            nominal,
            TYPICAL.1,
            BIAS_RESISTOR_WIDTH,
            choice.bias_resistor,
            LONGEST_SEGMENT,
        )?;
        let compensation_side = passives.side_for(nominal, TYPICAL.1, compensation)?;
        let nulling_length = passives.length_for(Resistor::HighPo, nominal, TYPICAL.1, NULLING_WIDTH, rz)?;
        let capacitor = |corner: PassiveCorner, temp: i32, side: f64| passives.capacitance(corner, temp, side, side);
        let nulling = |corner: PassiveCorner, temp: i32| {
            passives.resistance(Resistor::HighPo, corner, temp, NULLING_WIDTH, nulling_length)
        };
        let mut passive_factors = Vec::new();
        for corner in corners {
            let at = passive_corner(corner)?;
            passive_factors.push((
                corner.name.clone(),
                PassiveFactors {
                    compensation: capacitor(at, corner.temp, compensation_side)?
                        / capacitor(nominal, TYPICAL.1, compensation_side)?,
                    coupling: capacitor(at, corner.temp, coupling_side)?
                        / capacitor(nominal, TYPICAL.1, coupling_side)?,
                    nulling: nulling(at, corner.temp)? / nulling(nominal, TYPICAL.1)?,
                },
            ));
        }
        let devices = CciiDevices {
            tail: tail.device,
            pair: pair.device,
            fold: fold.device,
            cascode_n: cascode_n.device,
            load: load.device,
            cascode_p: cascode_p.device,
            sink: sink.device,
            source: source.device,
            source_cascode: source_cascode.device,
            replica: replica.device,
            replica_cascode: replica_cascode.device,
            replica_feed: replica_feed.device,
            coupling: Device::CapMimM3(CapMimM3::new(coupling_side, coupling_side, 1)?),
            bias_resistor: Device::ResXhighPo(ResXhighPo::new(BIAS_RESISTOR_WIDTH, bias_length, 1)?),
            bias_segments,
            compensation: Device::CapMimM3(CapMimM3::new(compensation_side, compensation_side, 1)?),
            nulling: Device::ResHighPo(ResHighPo::new(NULLING_WIDTH, nulling_length, 1)?),
        };
        Ok(Ccii {
            name: name.to_string(),
            choice: choice.clone(),
            output: *output,
            tail,
            pair,
            fold,
            cascode_n,
            load,
            cascode_p,
            sink,
            source,
            source_cascode,
            replica,
            replica_cascode,
            replica_feed,
            coupling: choice.coupling,
            coupling_side,
            bias_length,
            compensation,
            nulling: rz,
            passive_factors,
            devices,
        })
    }
}

// LADDER
/// On-resistance times width of a ladder unit in triode, Ohm m, from the
/// table at Vds = 0.3 V with the square law: ID and gds there give beta and
/// the overdrive, and R_on at zero Vds is 1/(beta Vov).
pub fn unit_resistance_width(tables: &mut Tables, process: &str, temp: i32, l: f64, vdd: f64, vcm: f64) -> Result<f64> {
    let vds = DRAIN_VOLTAGES[0];
    let bias = Bias {
        l: l * 1e-6,
        vds,
        vsb: vcm,
    };
    let point = tables.lookup(gmid::Device::Nfet, process, temp, &bias, Given::Vgs(vdd - vcm))?;
    let ratio = 1.0 / point.gds_id;
    // ID/gds = (Vov Vds - Vds^2/2) / (Vov - Vds)
    let overdrive = (ratio * vds - vds * vds / 2.0) / (ratio - vds);
    let gds = point.gds_id * point.id_w;
    let beta = gds / (overdrive - vds);
    if !(overdrive > vds && beta > 0.0) {
        return Err(Error::Design(format!(
            "ladder unit at {process}, {temp} C is not in triode at Vgs = {:.2} V",
            vdd - vcm
        )));
    }
    Ok(1.0 / (beta * overdrive))
}

fn ladder(tables: &mut Tables, design: &Design, corners: &[Corner]) -> Result<Ladder> {
    let vcm = design.signal.vcm;
    let l = design.cdn.unit_l;
    let resistance_width = unit_resistance_width(tables, TYPICAL.0, TYPICAL.1, l, NOMINAL_VDD, vcm)?;
    let width = (resistance_width / design.cdn.resistance * 1e6 * 100.0).round() / 100.0;
    let unit = Nfet01v8::new(width, l, design.cdn.unit_fingers, 1)?;
    let mut resistance = Vec::new();
    for corner in corners {
        let rw = unit_resistance_width(tables, &corner.process, corner.temp, l, corner.vdd, vcm)?;
        resistance.push((corner.name.clone(), rw / (width * 1e-6)));
    }
    Ok(Ladder {
        unit,
        resistance_width,
        resistance,
    })
}

pub fn passive_corner(corner: &Corner) -> Result<PassiveCorner> {
    PassiveCorner::parse(corner.res.as_deref())
}

// WHOLE BLOCK
/// The bounds of the rows that the sizer holds, from the limits.
#[derive(Clone, Debug, PartialEq)]
pub struct Rows {
    pub follower_bw: f64,
    pub alpha_error: f64,
    /// Largest magnitude of either bound.
    pub alpha_mismatch: f64,
    pub iq: f64,
    pub z_offset: f64,
    pub hd3: f64,
    /// Gate and passive area of the block, um2.
    pub area: f64,
}

impl Rows {
    pub fn read(limits: &Limits) -> Result<Rows> {
        let both = |row: &str| -> Result<f64> { Ok(limits.bound(row, true)?.max(-limits.bound(row, false)?)) };
        Ok(Rows {
            follower_bw: limits.bound("follower_bw", false)?,
            alpha_error: limits.bound("alpha_error", true)?,
            alpha_mismatch: both("alpha_mismatch")?,
            iq: limits.bound("iq", true)?,
            z_offset: both("z_offset")?,
            hd3: limits.bound("hd3", true)?,
            area: limits.bound("area", true)?,
        })
    }
}

/// Share of each alpha bound that the schematic may take; the plan keeps
/// the rest for layout parasitics.
pub const ALPHA_SHARE: f64 = 0.5;

/// What the output sizing of ccii_in leaves alone.
pub struct Common {
    corners: Vec<Corner>,
    ladder: Ladder,
    segment: ResHighPo,
    segment_resistance: f64,
    rx: f64,
    resistor_factor: Vec<(String, f64)>,
    ccii_out: Ccii,
}

/// The res_high_po segment of rx and rs for a total of `rx` at tt, its
/// value at tt and its factor at each corner.
fn resistors(
    design: &Design,
    passives: &Passives,
    ladder: &Ladder,
    corners: &[Corner],
    rx: f64,
) -> Result<(ResHighPo, f64, Vec<(String, f64)>)> {
    let width = design.block.resistor_width;
    let unit = at_corner(&ladder.resistance, TYPICAL.0, "ladder unit resistance")?;
    let poly = (rx - 2.0 * unit) / 2.0;
    if !(poly > 0.0) {
        return Err(Error::Design(format!(
            "rx of {rx} Ohm leaves no poly beside two ladder units of {unit:.0} Ohm"
        )));
    }
    let nominal = PassiveCorner::Nominal;
    let length = passives.length_for(Resistor::HighPo, nominal, TYPICAL.1, width, poly)?;
    let segment = ResHighPo::new(width, length, 1)?;
    let value = passives.resistance(Resistor::HighPo, nominal, TYPICAL.1, width, length)?;
    let mut factors = Vec::new();
    for corner in corners {
        let at = passives.resistance(Resistor::HighPo, passive_corner(corner)?, corner.temp, width, length)?;
        factors.push((corner.name.clone(), at / value));
    }
    Ok((segment, value, factors))
}

fn common(design: &Design, limits: &Limits, tables: &mut Tables, passives: &Passives, rx: f64) -> Result<Common> {
    let corners = limits.corners.clone();
    let ladder = ladder(tables, design, &corners)?;

    // X AND SERIES RESISTORS
    // Every res_high_po instance has its own heads, so rx takes two segments equal to rs and not one long body.
    let (segment, segment_resistance, resistor_factor) = resistors(design, passives, &ladder, &corners, rx)?;

    // CCII_OUT
    let output = design
        .ccii_out
        .fixed_output()
        .ok_or_else(|| Error::Design("ccii_out takes its output devices from the design file, not a search".into()))?;
    let draft = Draft {
        design,
        corners: &corners,
        ladder: &ladder,
        factors: &resistor_factor,
        segment: segment_resistance,
    };
    let ccii_out = compensated(
        tables,
        design,
        passives,
        &draft,
        ("ccii_out", &design.ccii_out),
        &output,
        model::Load::Ladder,
    )?;
    Ok(Common {
        corners,
        ladder,
        segment,
        segment_resistance,
        rx,
        resistor_factor,
        ccii_out,
    })
}

/// A CCII at one output sizing with the least Cc that holds its load.
fn compensated(
    tables: &mut Tables,
    design: &Design,
    passives: &Passives,
    draft: &Draft,
    (name, choice): (&str, &CciiChoice),
    output: &OutputPoint,
    load: model::Load,
) -> Result<Ccii> {
    let mut sizer = Sizer { tables, design };
    let placeholder = model::Compensation::default();
    let first = sizer.ccii(
        name,
        choice,
        output,
        passives,
        draft.corners,
        placeholder.capacitance,
        placeholder.nulling,
    )?;
    let compensation = model::choose(sizer.tables, draft, &first, load)?;
    sizer.ccii(
        name,
        choice,
        output,
        passives,
        draft.corners,
        compensation.capacitance,
        compensation.nulling,
    )
}

/// The block sized from the design file: the output devices of ccii_in as
/// the design file fixes them, or as its search chooses them.
pub fn size(design: &Design, limits: &Limits, tables: &mut Tables, passives: &Passives) -> Result<Sizing> {
    sized(design, limits, tables, passives, design.ccii_in.fixed_output())
}

/// The block with the output devices of ccii_in at one given sizing, for a
/// study of that point; the search is not run.
pub fn size_at(
    design: &Design,
    limits: &Limits,
    tables: &mut Tables,
    passives: &Passives,
    output: &OutputPoint,
) -> Result<Sizing> {
    sized(design, limits, tables, passives, Some(*output))
}

// X RESISTOR CHOICE
/// One candidate for rx with the hd3 that the design file's runs predict
/// at each corner, and what became of it.
#[derive(Clone, Debug, PartialEq)]
pub struct RxCandidate {
    pub rx: f64,
    /// rx at each corner, Ohm.
    pub spread: Vec<(String, f64)>,
    /// Predicted hd3 at each corner, dBc; empty where the design file gives
    /// no hd3 runs.
    pub hd3: Vec<(String, f64)>,
    /// Why it was passed over; empty for the candidate taken.
    pub outcome: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct RxChoice {
    /// The candidates up to and including the one taken.
    pub candidates: Vec<RxCandidate>,
    /// The hd3 runs, each with the prediction that the fitted runs give at its rx.
    pub runs: Vec<(crate::design::Hd3Run, f64)>,
}

/// Peak X current of each half at a corner, A.
fn peak_current(design: &Design, ladder: &Ladder, factors: &[(String, f64)], segment: f64, corner: &str) -> Result<f64> {
    Ok(design.signal.swing / half_rx(ladder, factors, segment, corner)?)
}

/// hd3 at a corner for a total of `rx` at tt, from the design file's run
/// at that corner marked for the fit. The third harmonic of a weak cubic
/// grows as the square of the amplitude, so hd3 moves by 40 dB per decade
/// of the peak X current, which rx at the corner sets.
pub fn predicted_hd3(
    design: &Design,
    passives: &Passives,
    ladder: &Ladder,
    corners: &[Corner],
    corner: &str,
    rx: f64,
) -> Result<f64> {
    let fitted: Vec<&crate::design::Hd3Run> =
        design.hd3_run.iter().filter(|run| run.fit && run.corner == corner).collect();
    let [run] = fitted.as_slice() else {
        return Err(Error::Design(format!(
            "the hd3 prediction at {corner} needs one hd3_run with fit = true there, not {}",
            fitted.len()
        )));
    };
    let (_, run_segment, run_factors) = resistors(design, passives, ladder, corners, run.rx)?;
    let (_, segment, factors) = resistors(design, passives, ladder, corners, rx)?;
    let run_peak = peak_current(design, ladder, &run_factors, run_segment, corner)?;
    let peak = peak_current(design, ladder, &factors, segment, corner)?;
    Ok(run.hd3 + 40.0 * (peak / run_peak).log10())
}

/// The block at `output`, or at the search's choice where it is None, with
/// the least rx that keeps hd3 inside its row by the design's margin at
/// every corner and for which a sizing of ccii_in meets the follower aim
/// and the current row. A smaller rx carries more signal current and
/// refers less Z offset to Y.
fn sized(
    design: &Design,
    limits: &Limits,
    tables: &mut Tables,
    passives: &Passives,
    output: Option<OutputPoint>,
) -> Result<Sizing> {
    let rows = Rows::read(limits)?;
    let corners = limits.corners.clone();
    let single = design.block.rx.len() == 1 && design.hd3_run.is_empty();
    let mut candidates = Vec::new();
    for &rx in &design.block.rx {
        let common = common(design, limits, tables, passives, rx)?;
        let mut candidate = RxCandidate {
            rx,
            spread: Vec::new(),
            hd3: Vec::new(),
            outcome: String::new(),
        };
        for corner in &corners {
            let half = half_rx(&common.ladder, &common.resistor_factor, common.segment_resistance, &corner.name)?;
            candidate.spread.push((corner.name.clone(), 2.0 * half));
        }
        if !single {
            for corner in &corners {
                let hd3 = predicted_hd3(design, passives, &common.ladder, &corners, &corner.name, rx)?;
                candidate.hd3.push((corner.name.clone(), hd3));
            }
        }
        let aim = rows.hd3 - design.block.hd3_margin;
        if let Some((corner, hd3)) = candidate.hd3.iter().find(|(_, hd3)| *hd3 > aim) {
            candidate.outcome = format!("hd3 {hd3:.1} dBc at {corner}, above {aim} dBc");
            candidates.push(candidate);
            continue;
        }
        match sized_at(design, tables, passives, &common, rows.clone(), output) {
            Ok(mut sizing) => {
                candidates.push(candidate);
                let mut runs = Vec::new();
                for run in &design.hd3_run {
                    runs.push((
                        run.clone(),
                        predicted_hd3(design, passives, &common.ladder, &corners, &run.corner, run.rx)?,
                    ));
                }
                sizing.rx_choice = Some(RxChoice { candidates, runs });
                return Ok(sizing);
            }
            Err(error) => {
                candidate.outcome = error.to_string();
                candidates.push(candidate);
            }
        }
    }
    let reasons: Vec<String> = candidates
        .iter()
        .map(|c| format!("rx {} Ohm: {}", c.rx, c.outcome))
        .collect();
    Err(Error::Design(format!(
        "no rx candidate meets hd3, the follower aim and the current row:\n{}",
        reasons.join("\n")
    )))
}

/// The block at one rx.
fn sized_at(
    design: &Design,
    tables: &mut Tables,
    passives: &Passives,
    common: &Common,
    rows: Rows,
    output: Option<OutputPoint>,
) -> Result<Sizing> {
    let fit = search::mismatch_fit(tables, design, passives, common, &rows)?;
    let offset_runs = search::offset_comparisons(tables, design, passives, common, &rows)?;
    let mut sizing = match (output, &design.ccii_in.search) {
        (Some(output), _) => at_output(tables, design, passives, common, rows, &output)?,
        (None, Some(_)) => search::run(tables, design, passives, common, rows, fit.as_ref())?,
        (None, None) => {
            return Err(Error::Design(
                "ccii_in has neither fixed output devices nor a search".into(),
            ))
        }
    };
    sizing.mismatch_fit = fit;
    sizing.offset_runs = offset_runs;
    Ok(sizing)
}

/// The whole block with the output devices of ccii_in at `output`.
fn at_output(
    tables: &mut Tables,
    design: &Design,
    passives: &Passives,
    common: &Common,
    rows: Rows,
    output: &OutputPoint,
) -> Result<Sizing> {
    use gmid::Device::{Nfet, Pfet};
    let draft = Draft {
        design,
        corners: &common.corners,
        ladder: &common.ladder,
        factors: &common.resistor_factor,
        segment: common.segment_resistance,
    };
    let ccii_in = compensated(
        tables,
        design,
        passives,
        &draft,
        ("ccii_in", &design.ccii_in),
        output,
        model::Load::Follower,
    )?;
    let ccii_out = common.ccii_out.clone();
    let mut sizer = Sizer { tables, design };

    // BIAS
    let roles = &design.roles;
    let branch = design.block.bias_branch;
    let reference = sizer.by_role(Nfet, roles.source_n, design.block.ibias, 0.7, 0.0)?;
    let feed_n = sizer.scaled(Nfet, &reference, branch, 0.7, 0.0)?;
    let tail = &ccii_in.tail;
    let diode_p = sizer.scaled(Pfet, tail, branch, 0.9, 0.0)?;
    let feed_p = sizer.scaled(Pfet, tail, branch, 0.9, 0.0)?;
    let vbnc = roles.fold + ccii_in.cascode_n.point.vgs;
    let diode_cascode_n = sizer.diode(Nfet, roles.cascode_n.l, vbnc, branch)?;
    let top_vdsat = [&ccii_in.load, &ccii_in.source, &ccii_out.load, &ccii_out.source]
        .iter()
        .map(|s| s.point.vdsat)
        .fold(0.0, f64::max);
    let vsg_cascode = ccii_in.cascode_p.point.vgs.max(ccii_out.source_cascode.point.vgs);
    let diode_cascode_p = sizer.diode(
        Pfet,
        roles.cascode_p.l,
        vsg_cascode + top_vdsat + roles.cascode_margin,
        branch,
    )?;
    let bias_devices = BiasDevices {
        reference: reference.device,
        feed_n: feed_n.device,
        diode_p: diode_p.device,
        feed_p: feed_p.device,
        diode_cascode_n: diode_cascode_n.device,
        diode_cascode_p: diode_cascode_p.device,
    };
    let bias = vec![
        ("reference".to_string(), reference),
        ("feed_vbp".to_string(), feed_n),
        ("diode_vbp".to_string(), diode_p),
        ("feed_vbnc".to_string(), feed_p),
        ("diode_vbnc".to_string(), diode_cascode_n),
        ("feed_vbpc".to_string(), feed_n),
        ("diode_vbpc".to_string(), diode_cascode_p),
    ];

    // CMFB
    let choice = &design.cmfb;
    let cm_tail = sizer.scaled(Pfet, tail, choice.tail, 0.3, 0.0)?;
    let cm_pair = sizer.at_density(
        Pfet,
        design.input_pair.l,
        design.input_pair.density,
        choice.tail / 2.0,
        1.0,
        0.0,
    )?;
    // the diode, its mirror and the correction sinks share one length, so their ratio holds at every corner
    let sensing = Role {
        gm_id: roles.source_n.gm_id,
        l: choice.sink_l,
    };
    let cm_load = sizer.by_role(Nfet, sensing, choice.tail, 0.7, 0.0)?;
    let correction = sizer.scaled(Nfet, &cm_load, choice.correction, design.signal.vcm, 0.0)?;
    // Z sits 1.5 V below vdd, so a long device keeps the standing current near its mirror ratio
    let standing = sizer.mirrored(Pfet, &diode_p, choice.standing_l, choice.correction, 1.0)?;
    let compensation_side = passives.side_for(PassiveCorner::Nominal, TYPICAL.1, choice.compensation)?;
    let cmfb_devices = CmfbDevices {
        tail: cm_tail.device,
        pair: cm_pair.device,
        load: cm_load.device,
        correction: correction.device,
        standing: standing.device,
        compensation: Device::CapMimM3(CapMimM3::new(compensation_side, compensation_side, 1)?),
    };
    let cmfb = vec![
        ("tail".to_string(), cm_tail),
        ("sense".to_string(), cm_pair),
        ("reference".to_string(), cm_pair),
        ("diode".to_string(), cm_load),
        ("mirror".to_string(), cm_load),
        ("correction".to_string(), correction),
        ("standing".to_string(), standing),
    ];

    // INVERTERS
    let choice = &design.inverter;
    let inverter = (
        Nfet01v8::new(choice.wn, choice.l, 1, 1)?,
        Pfet01v8::new(choice.wp, choice.l, 1, 1)?,
    );

    let circuits = vec![
        cdn::circuit(common.ladder.unit),
        ccii::ccii("ccii_in", &ccii_in.devices),
        ccii::ccii("ccii_out", &ccii_out.devices),
        bias::circuit(&bias_devices),
        cmfb::circuit(&cmfb_devices),
        inverter::circuit(Device::Nfet01v8(inverter.0), Device::Pfet01v8(inverter.1)),
        dpccii::block(
            Device::Nfet01v8(common.ladder.unit),
            Device::ResHighPo(common.segment),
        ),
    ];
    for circuit in &circuits {
        circuit.check()?;
    }
    let mut sizing = Sizing {
        design: design.clone(),
        corners: common.corners.clone(),
        rows,
        ladder: common.ladder.clone(),
        segment: common.segment,
        segment_resistance: common.segment_resistance,
        rx: common.rx,
        resistor_factor: common.resistor_factor.clone(),
        ccii_in,
        ccii_out,
        bias,
        cmfb,
        inverter,
        circuits,
        predictions: Vec::new(),
        search: None,
        mismatch_fit: None,
        offset_runs: Vec::new(),
        rx_choice: None,
    };
    sizing.predictions = predictions(&sizing);
    Ok(sizing)
}

/// The least tail current of ccii_in, in steps of 5 uA up to 200 uA, whose
/// follower reaches `target` at `corner` with its own Cc and the pair at
/// its density; None when none does.
pub fn tail_for_bandwidth(
    tables: &mut Tables,
    passives: &Passives,
    sizing: &Sizing,
    corner: &str,
    target: f64,
) -> Result<Option<f64>> {
    let design = &sizing.design;
    let draft = Draft {
        design,
        corners: &sizing.corners,
        ladder: &sizing.ladder,
        factors: &sizing.resistor_factor,
        segment: sizing.segment_resistance,
    };
    let at = sizing.corner(corner)?.clone();
    let mut sizer = Sizer { tables, design };
    for step in 2..=40 {
        let mut choice = design.ccii_in.clone();
        choice.tail = step as f64 * 5e-6;
        let placeholder = model::Compensation::default();
        let ccii = sizer.ccii(
            "ccii_in",
            &choice,
            &sizing.ccii_in.output,
            passives,
            &sizing.corners,
            placeholder.capacitance,
            placeholder.nulling,
        )?;
        let Ok(compensation) = model::choose(sizer.tables, &draft, &ccii, model::Load::Follower) else {
            continue;
        };
        let (_, resistance, capacitance) = model::loads(&draft, &at, model::Load::Follower)?[0].clone();
        let stage = model::stage(sizer.tables, &ccii, &at, resistance, capacitance)?;
        if model::response(&stage, &compensation).bandwidth >= target {
            return Ok(Some(choice.tail));
        }
    }
    Ok(None)
}

/// What the model needs before the compensation is chosen.
pub struct Draft<'a> {
    pub design: &'a Design,
    pub corners: &'a [Corner],
    pub ladder: &'a Ladder,
    pub factors: &'a [(String, f64)],
    /// The res_high_po segment at tt, Ohm.
    pub segment: f64,
}

fn prediction(cell: &str, instance: &str, held: Held, sized: &Sized) -> Prediction {
    Prediction {
        cell: cell.into(),
        instance: instance.into(),
        held,
        device: sized.device,
        id: sized.current,
        gm: sized.point.gm_id * sized.current,
        gm_id: sized.point.gm_id,
        vdsat: sized.point.vdsat,
    }
}

fn predictions(sizing: &Sizing) -> Vec<Prediction> {
    let mut list = Vec::new();
    for ccii in [&sizing.ccii_in, &sizing.ccii_out] {
        let cell = ccii.name.as_str();
        for half in dpccii::HALVES {
            let pairs: [(&str, &Sized); 17] = [
                ("tail", &ccii.tail),
                ("pair_y", &ccii.pair),
                ("pair_x", &ccii.pair),
                ("fold_y", &ccii.fold),
                ("fold_x", &ccii.fold),
                ("cascode_y", &ccii.cascode_n),
                ("cascode_x", &ccii.cascode_n),
                ("load_y", &ccii.load),
                ("load_x", &ccii.load),
                ("load_cascode_y", &ccii.cascode_p),
                ("load_cascode_x", &ccii.cascode_p),
                ("sink_x", &ccii.sink),
                ("sink_z", &ccii.sink),
                ("source_x", &ccii.source),
                ("source_z", &ccii.source),
                ("source_cascode_x", &ccii.source_cascode),
                ("source_cascode_z", &ccii.source_cascode),
            ];
            for (name, sized) in pairs {
                list.push(prediction(cell, &format!("{name}_{half}"), Held::Current, sized));
            }
        }
        list.push(prediction(cell, "replica", Held::Current, &ccii.replica));
        list.push(prediction(
            cell,
            "replica_cascode",
            Held::Current,
            &ccii.replica_cascode,
        ));
        list.push(prediction(cell, "replica_feed", Held::Current, &ccii.replica_feed));
    }
    for (name, sized) in &sizing.bias {
        list.push(prediction("bias", name, Held::Current, sized));
    }
    for (name, sized) in &sizing.cmfb {
        if name == "diode" || name == "mirror" {
            list.push(prediction("cmfb", name, Held::Current, sized));
            continue;
        }
        for half in dpccii::HALVES {
            list.push(prediction("cmfb", &format!("{name}_{half}"), Held::Current, sized));
        }
    }
    if let Ok(ladder) = sizing.circuit(cdn::NAME) {
        for instance in &ladder.instances {
            if let crate::circuit::Part::Device(device) = &instance.part {
                list.push(Prediction {
                    cell: cdn::NAME.into(),
                    instance: instance.name.clone(),
                    held: Held::Ladder,
                    device: *device,
                    id: 0.0,
                    gm: 0.0,
                    gm_id: 0.0,
                    vdsat: 0.0,
                });
            }
        }
    }
    for (name, device) in [
        ("n", Device::Nfet01v8(sizing.inverter.0)),
        ("p", Device::Pfet01v8(sizing.inverter.1)),
    ] {
        list.push(Prediction {
            cell: "inverter".into(),
            instance: name.into(),
            held: Held::Inverter,
            device,
            id: 0.0,
            gm: 0.0,
            gm_id: 0.0,
            vdsat: 0.0,
        });
    }
    list
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ladder() -> Ladder {
        Ladder {
            unit: Nfet01v8::new(4.98, 2.0, 1, 1).unwrap(),
            resistance_width: 0.00996,
            resistance: vec![("tt".into(), 2000.0), ("ss_hot".into(), 3500.0)],
        }
    }

    #[test]
    fn half_rx_is_a_unit_and_a_segment_at_the_corner() {
        let factors = vec![("tt".to_string(), 1.0), ("ss_hot".to_string(), 1.2)];
        // 2000 + 3000 and 3500 + 1.2 x 3000
        assert!((half_rx(&ladder(), &factors, 3000.0, "tt").unwrap() - 5000.0).abs() < 1e-9);
        assert!((half_rx(&ladder(), &factors, 3000.0, "ss_hot").unwrap() - 7100.0).abs() < 1e-9);
    }

    #[test]
    fn half_rx_at_a_corner_that_either_list_lacks_fails() {
        let factors = vec![("tt".to_string(), 1.0), ("ff_cold".to_string(), 0.83)];
        let error = half_rx(&ladder(), &factors, 3000.0, "ss_hot").unwrap_err().to_string();
        assert!(error.contains("res_high_po factor at corner ss_hot"), "{error}");
        let error = half_rx(&ladder(), &factors, 3000.0, "ff_cold").unwrap_err().to_string();
        assert!(error.contains("ladder unit resistance at corner ff_cold"), "{error}");
    }
}
