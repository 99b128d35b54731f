use super::model::{self, Compensation, Load, Stage};
use super::{Ccii, Draft, Sized, Sizing};
use crate::cells::cdn;
use crate::device::Device;
use crate::error::{Error, Result};
use crate::gmid::{Bias, Given, Tables};
use crate::limits::Corner;
use crate::pdk;

/// Frequency at which the X impedance of ccii_out is held, Hz.
pub const X_IMPEDANCE_FREQUENCY: f64 = 1e6;
/// Code whose alpha the budgets take, as the plan's tables do.
const FULL_CODE: u8 = 7;

fn sigma_vt(sized: &Sized) -> f64 {
    let constant = match sized.device {
        Device::Nfet01v8(_) => pdk::NFET_01V8_AVT,
        _ => pdk::PFET_01V8_AVT,
    };
    constant / (sized.width * sized.l).sqrt()
}

pub fn draft(sizing: &Sizing) -> Draft<'_> {
    Draft {
        design: &sizing.design,
        corners: &sizing.corners,
        ladder: &sizing.ladder,
        factors: &sizing.resistor_factor,
        segment: sizing.segment_resistance,
    }
}

fn compensation(ccii: &Ccii) -> Compensation {
    Compensation {
        capacitance: ccii.compensation,
        nulling: ccii.nulling,
    }
}

/// The follower stage of ccii_in at a corner.
pub fn follower_stage(tables: &mut Tables, sizing: &Sizing, corner: &Corner) -> Result<Stage> {
    let (_, resistance, capacitance) = model::loads(&draft(sizing), corner, Load::Follower)?[0].clone();
    model::stage(tables, &sizing.ccii_in, corner, resistance, capacitance)
}

// FOLLOWER
#[derive(Clone, Debug, PartialEq)]
pub struct FollowerLine {
    pub corner: String,
    pub stage: Stage,
    pub response: model::Response,
    /// X resistance of ccii_in at 1 kHz, Ohm.
    pub x_resistance: f64,
}

pub fn follower(tables: &mut Tables, sizing: &Sizing) -> Result<Vec<FollowerLine>> {
    let compensation = compensation(&sizing.ccii_in);
    let mut lines = Vec::new();
    for corner in &sizing.corners {
        let stage = follower_stage(tables, sizing, corner)?;
        lines.push(FollowerLine {
            corner: corner.name.clone(),
            stage,
            response: model::response(&stage, &compensation),
            x_resistance: model::x_impedance(&stage, &compensation, 1e3),
        });
    }
    Ok(lines)
}

// CCII_OUT AT EVERY CODE
#[derive(Clone, Debug, PartialEq)]
pub struct LadderLine {
    pub corner: String,
    pub code: String,
    pub load: f64,
    pub response: model::Response,
    /// Phase margin of the model's loop, degrees; None where the loop gain
    /// never reaches 1.
    pub phase_margin: Option<f64>,
    /// X impedance at 1 MHz, Ohm.
    pub x_impedance: f64,
}

pub fn ladder_loads(tables: &mut Tables, sizing: &Sizing) -> Result<Vec<LadderLine>> {
    let compensation = compensation(&sizing.ccii_out);
    let mut lines = Vec::new();
    for corner in &sizing.corners {
        for (code, resistance, capacitance) in model::loads(&draft(sizing), corner, Load::Ladder)? {
            let stage = model::stage(tables, &sizing.ccii_out, corner, resistance, capacitance)?;
            lines.push(LadderLine {
                corner: corner.name.clone(),
                code,
                load: resistance,
                response: model::response(&stage, &compensation),
                phase_margin: model::phase_margin(&stage, &compensation),
                x_impedance: model::x_impedance(&stage, &compensation, X_IMPEDANCE_FREQUENCY),
            });
        }
    }
    Ok(lines)
}

// ALPHA BUDGET
#[derive(Clone, Debug, PartialEq)]
pub struct AlphaLine {
    pub corner: String,
    /// rx at the corner, Ohm.
    pub rx: f64,
    pub x_out: f64,
    pub x_in: f64,
    pub total: f64,
}

/// Systematic alpha error at code 111 and every corner. Each half of rx
/// holds a ladder unit and a segment equal to rs, so X and Z of ccii_in
/// see the same load at every corner and the Z copy adds no term. What is
/// left is the current that the X resistance of ccii_out takes from the
/// ladder and the share of the X current that the X resistance of ccii_in
/// keeps from rx.
pub fn alpha(tables: &mut Tables, sizing: &Sizing) -> Result<Vec<AlphaLine>> {
    let alpha = FULL_CODE as f64 / 8.0;
    let ladder = cdn::circuit(sizing.ladder.unit);
    let o1 =
        model::ladder_resistance(&ladder, FULL_CODE)?.ok_or_else(|| Error::Design("code 111 leaves o1 open".into()))?;
    let in_compensation = compensation(&sizing.ccii_in);
    let out_compensation = compensation(&sizing.ccii_out);
    let mut lines = Vec::new();
    for corner in &sizing.corners {
        let unit = sizing.unit_resistance(&corner.name)?;
        let rx = sizing.rx_at(&corner.name)?;
        let out_stage = model::stage(tables, &sizing.ccii_out, corner, o1 * unit, 0.0)?;
        let x_out = model::x_impedance(&out_stage, &out_compensation, 1e3);
        let in_stage = follower_stage(tables, sizing, corner)?;
        let x_in = model::x_impedance(&in_stage, &in_compensation, 1e3);
        let x_out_share = alpha * x_out / (x_out + o1 * unit);
        let x_in_share = alpha * x_in / (rx / 2.0);
        lines.push(AlphaLine {
            corner: corner.name.clone(),
            rx,
            x_out: x_out_share,
            x_in: x_in_share,
            total: x_out_share + x_in_share,
        });
    }
    Ok(lines)
}

// MISMATCH
#[derive(Clone, Debug, PartialEq)]
pub struct MismatchBudget {
    pub ladder: f64,
    pub copy_in: f64,
    pub copy_out: f64,
    pub total: f64,
}

/// Relative sigma of the X-to-Z copy of one half at a corner: the sink and
/// the coupled source carry their shares of the signal, each copied with
/// sigma(Vt) gm/ID.
fn copy_sigma(tables: &mut Tables, corner: &Corner, stage: &Stage, ccii: &Ccii) -> Result<f64> {
    let sink_gm_id = model::at_corner(tables, corner, &ccii.sink)?.gm_id;
    let source_gm_id = model::at_corner(tables, corner, &ccii.source)?.gm_id;
    let sink = sigma_vt(&ccii.sink) * sink_gm_id * stage.sink_share;
    let source = sigma_vt(&ccii.source) * source_gm_id * (1.0 - stage.sink_share);
    Ok((2.0 * (sink * sink + source * source)).sqrt())
}

/// Three sigma of alpha at code 111 and a corner. Each ladder unit's
/// conductance moves by sigma(Vt)/Vov, and the differential alpha averages
/// both ladders and both halves. The output devices copy with the gm/ID
/// that they have at the corner, which rises at cold.
pub fn mismatch(tables: &mut Tables, sizing: &Sizing, corner: &Corner) -> Result<MismatchBudget> {
    let alpha = FULL_CODE as f64 / 8.0;
    let unit = sizing.ladder.unit;
    let mos = unit.0;
    let vcm = sizing.design.signal.vcm;
    let bias = Bias {
        l: mos.l * 1e-6,
        vds: crate::gmid::DRAIN_VOLTAGES[0],
        vsb: vcm,
    };
    let point = tables.lookup(
        crate::gmid::Device::Nfet,
        &corner.process,
        corner.temp,
        &bias,
        Given::Vgs(corner.vdd - vcm),
    )?;
    let overdrive = corner.vdd - vcm - point.vth;
    let sigma_unit = pdk::NFET_01V8_AVT / (mos.w * mos.l).sqrt() / overdrive;

    let ladder = cdn::circuit(unit);
    let base = cdn::ideal_alpha(&ladder, FULL_CODE)?;
    let mut variance = 0.0;
    for index in 0..ladder.instances.len() {
        let mut moved = ladder.clone();
        if let crate::circuit::Part::Device(Device::Nfet01v8(device)) = &mut moved.instances[index].part {
            device.0.w *= 1.0 + 1e-4;
        }
        let sensitivity = (cdn::ideal_alpha(&moved, FULL_CODE)? - base) / 1e-4;
        variance += (sensitivity * sigma_unit).powi(2);
    }
    let ladder_sigma = variance.sqrt() / 2f64.sqrt();

    let in_stage = follower_stage(tables, sizing, corner)?;
    let o1 = model::ladder_resistance(&ladder, FULL_CODE)?.unwrap_or(f64::INFINITY);
    let out_stage = model::stage(
        tables,
        &sizing.ccii_out,
        corner,
        o1 * sizing.unit_resistance(&corner.name)?,
        0.0,
    )?;
    let copy_in = alpha * copy_sigma(tables, corner, &in_stage, &sizing.ccii_in)? / 2f64.sqrt();
    let copy_out = alpha * copy_sigma(tables, corner, &out_stage, &sizing.ccii_out)? / 2f64.sqrt();
    let three = |sigma: f64| 3.0 * sigma;
    let (ladder, copy_in, copy_out) = (three(ladder_sigma), three(copy_in), three(copy_out));
    Ok(MismatchBudget {
        ladder,
        copy_in,
        copy_out,
        total: (ladder * ladder + copy_in * copy_in + copy_out * copy_out).sqrt(),
    })
}

// Z OFFSET
#[derive(Clone, Debug, PartialEq)]
pub struct OffsetLine {
    pub code: u8,
    pub x_offset_out: f64,
    pub quiescent_out: f64,
    pub copy_in: f64,
    pub x_offset_in: f64,
    /// Correction sinks and standing sources of the common-mode loop.
    pub cmfb: f64,
    pub total: f64,
}

impl OffsetLine {
    /// The terms in the order of the design file's z_offset_terms runs and
    /// of `offset_areas`.
    pub fn terms(&self) -> [f64; 5] {
        [
            self.x_offset_out,
            self.quiescent_out,
            self.cmfb,
            self.copy_in,
            self.x_offset_in,
        ]
    }
}

/// Input-referred offset sigma of one half: the pair, then the fold sinks
/// and the mirror load referred through the pair's gm.
fn offset_sigma(ccii: &Ccii) -> f64 {
    let gm1 = ccii.pair.point.gm_id * ccii.pair.current;
    let pair = sigma_vt(&ccii.pair);
    let fold = sigma_vt(&ccii.fold) * ccii.fold.point.gm_id * ccii.fold.current / gm1;
    let load = sigma_vt(&ccii.load) * ccii.load.point.gm_id * ccii.load.current / gm1;
    (2.0 * (pair * pair + fold * fold + load * load)).sqrt()
}

/// Quiescent X-to-Z mismatch current sigma of one half, A.
fn quiescent_sigma(ccii: &Ccii) -> f64 {
    let sink = sigma_vt(&ccii.sink) * ccii.sink.point.gm_id;
    let source = sigma_vt(&ccii.source) * ccii.source.point.gm_id;
    ccii.sink.current * (2.0 * (sink * sink + source * source)).sqrt()
}

/// Mismatch current sigma at one Z of the common-mode loop, its correction
/// sink against its standing source, A.
fn correction_sigma(sizing: &Sizing) -> Result<f64> {
    let device = |name: &str| {
        sizing
            .cmfb
            .iter()
            .find(|(device, _)| device == name)
            .map(|(_, sized)| *sized)
            .ok_or_else(|| Error::Design(format!("the common-mode loop has no {name}")))
    };
    let current = |sized: &Sized| sized.current * sigma_vt(sized) * sized.point.gm_id;
    Ok(current(&device("correction")?).hypot(current(&device("standing")?)))
}

/// Three sigma of the differential Z offset referred to Y, V, at each code,
/// at tt. vos_y takes half the difference of the halves' Z currents, so a
/// current term whose halves are independent enters with 1/sqrt(2). The X
/// offset of ccii_in lies between the halves' Y and enters with sqrt(2).
pub fn z_offset(sizing: &Sizing) -> Result<Vec<OffsetLine>> {
    let ladder = cdn::circuit(sizing.ladder.unit);
    let unit = sizing.unit_resistance("tt")?;
    let rx = sizing.rx;
    let currents = 1.0 / 2f64.sqrt();
    let voltages = 2f64.sqrt();
    let correction = correction_sigma(sizing)?;
    let mut lines = Vec::new();
    for code in 1..8u8 {
        let alpha = code as f64 / 8.0;
        let o1 = model::ladder_resistance(&ladder, code)?
            .ok_or_else(|| Error::Design(format!("code {code:03b} leaves o1 open")))?
            * unit;
        let x_offset_out = 3.0 * currents * offset_sigma(&sizing.ccii_out) * rx / (alpha * o1);
        let quiescent_out = 3.0 * currents * quiescent_sigma(&sizing.ccii_out) * rx / alpha;
        let copy_in = 3.0 * currents * quiescent_sigma(&sizing.ccii_in) * rx;
        let x_offset_in = 3.0 * voltages * offset_sigma(&sizing.ccii_in);
        let cmfb = 3.0 * currents * correction * rx / alpha;
        let mut line = OffsetLine {
            code,
            x_offset_out,
            quiescent_out,
            copy_in,
            x_offset_in,
            cmfb,
            total: 0.0,
        };
        line.total = line.terms().iter().map(|term| term * term).sum::<f64>().sqrt();
        lines.push(line);
    }
    Ok(lines)
}

/// Gate area of the devices behind each Z offset term, um2, in the order
/// of the terms: the first stage and the output copies of ccii_out, the
/// common-mode loop's correction and standing devices, then the output
/// copies and the first stage of ccii_in. Each half counts.
pub fn offset_areas(sizing: &Sizing) -> [f64; 5] {
    let area = |sized: &Sized| sized.width * sized.l;
    // two halves, and in each an X side and a Y or Z side
    let four = |list: &[&Sized]| 4.0 * list.iter().map(|s| area(s)).sum::<f64>();
    let first = |c: &Ccii| four(&[&c.pair, &c.fold, &c.load]);
    let output = |c: &Ccii| four(&[&c.sink, &c.source]);
    let cmfb: f64 = sizing
        .cmfb
        .iter()
        .filter(|(name, _)| name == "correction" || name == "standing")
        .map(|(_, sized)| 2.0 * area(sized))
        .sum();
    [
        first(&sizing.ccii_out),
        output(&sizing.ccii_out),
        cmfb,
        output(&sizing.ccii_in),
        first(&sizing.ccii_in),
    ]
}

/// Area of the MIM capacitors of the block, um2. Each cell that holds one
/// is placed once in the block.
pub fn capacitor_area(sizing: &Sizing) -> f64 {
    sizing
        .circuits
        .iter()
        .flat_map(|circuit| &circuit.instances)
        .filter_map(|instance| match &instance.part {
            crate::circuit::Part::Device(Device::CapMimM3(cap)) => Some(cap.w * cap.l * cap.multiplier as f64),
            _ => None,
        })
        .sum()
}

// CURRENT
/// Current from vdd per part at tt, plus ibias, A.
pub fn current(sizing: &Sizing) -> Vec<(String, f64)> {
    let first = |c: &Ccii| 2.0 * (c.tail.current + 2.0 * c.load.current);
    let output = |c: &Ccii| 2.0 * 2.0 * c.source.current + c.replica.current;
    let design = &sizing.design;
    let bias = design.block.ibias + 3.0 * design.block.bias_branch;
    let cmfb = 2.0 * (design.cmfb.tail + design.cmfb.correction);
    let mut lines = vec![
        ("ccii_in first stages".to_string(), first(&sizing.ccii_in)),
        ("ccii_out first stages".to_string(), first(&sizing.ccii_out)),
        ("ccii_in output stages and replica".to_string(), output(&sizing.ccii_in)),
        (
            "ccii_out output stages and replica".to_string(),
            output(&sizing.ccii_out),
        ),
        ("CMFB".to_string(), cmfb),
        ("bias branches and ibias".to_string(), bias),
    ];
    let total = lines.iter().map(|(_, c)| c).sum();
    lines.push(("total".to_string(), total));
    lines
}
