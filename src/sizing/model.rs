use std::ops::{Add, Div, Mul, Neg, Sub};

use super::{Ccii, Draft, Sized, X_LOAD};
use crate::cells::cdn;
use crate::circuit::{Circuit, Part};
use crate::error::{Error, Result};
use crate::gmid::{self, Bias, Given, Point, Tables};
use crate::limits::Corner;

// COMPLEX
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn arg(self) -> f64 {
        self.im.atan2(self.re)
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, o: Complex) -> Complex {
        Complex::new(self.re + o.re, self.im + o.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, o: Complex) -> Complex {
        Complex::new(self.re - o.re, self.im - o.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, o: Complex) -> Complex {
        Complex::new(self.re * o.re - self.im * o.im, self.re * o.im + self.im * o.re)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, o: Complex) -> Complex {
        let d = o.re * o.re + o.im * o.im;
        Complex::new(
            (self.re * o.re + self.im * o.im) / d,
            (self.im * o.re - self.re * o.im) / d,
        )
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

fn real(value: f64) -> Complex {
    Complex::new(value, 0.0)
}

// STAGE
/// Small-signal elements of one half: the first stage's transconductance,
/// output conductance and load, and the output stage's transconductance and
/// X node.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Stage {
    pub gm1: f64,
    pub g1: f64,
    pub c1: f64,
    pub gm_out: f64,
    pub g_x: f64,
    pub c_x: f64,
    /// Share of the output current that the sink carries.
    pub sink_share: f64,
    /// Cc and its nulling resistor at the stage's corner over their values at tt.
    pub compensation_factor: f64,
    pub nulling_factor: f64,
    /// Pole of the mirror load, rad/s, which the X input's current passes
    /// and the Y input's does not.
    pub mirror_pole: f64,
}

impl Stage {
    /// Transconductance from the X input to the first-stage output at `s`.
    fn feedback(&self, s: Complex) -> Complex {
        if self.mirror_pole.is_finite() {
            real(self.gm1) / (real(1.0) + s / real(self.mirror_pole))
        } else {
            real(self.gm1)
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Compensation {
    /// Miller capacitor from the first-stage output to X, F.
    pub capacitance: f64,
    /// Nulling resistor in series with it, Ohm.
    pub nulling: f64,
}

impl Compensation {
    /// Admittance of Cc in series with the nulling resistor at `s`, with
    /// both at the stage's corner.
    fn admittance(&self, stage: &Stage, s: Complex) -> Complex {
        if self.capacitance > 0.0 {
            let sc = s * real(self.capacitance * stage.compensation_factor);
            sc / (real(1.0) + sc * real(self.nulling * stage.nulling_factor))
        } else {
            real(0.0)
        }
    }
}

impl Default for Compensation {
    fn default() -> Self {
        Compensation {
            capacitance: 0.1e-12,
            nulling: 2000.0,
        }
    }
}

/// What X of the CCII drives.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Load {
    /// rx/2 of the block at the corner, a ladder unit and a segment, with and
    /// without the follower bench's capacitor.
    Follower,
    /// The ladder's o1 at every code, the open X of code 000 included.
    Ladder,
}

/// A device of the sizing at a corner, at its tt current density.
pub fn at_corner(tables: &mut Tables, corner: &Corner, sized: &Sized) -> Result<Point> {
    let device = match sized.device {
        crate::device::Device::Nfet01v8(_) => gmid::Device::Nfet,
        _ => gmid::Device::Pfet,
    };
    let bias = Bias {
        l: sized.l * 1e-6,
        vds: sized.vds,
        vsb: sized.vsb,
    };
    let density = sized.current / sized.width * 1e6;
    tables.lookup(device, &corner.process, corner.temp, &bias, Given::Density(density))
}

fn gm(point: &Point, sized: &Sized) -> f64 {
    point.gm_id * sized.current
}

fn gds(point: &Point, sized: &Sized) -> f64 {
    point.gds_id * sized.current
}

fn cgg(point: &Point, sized: &Sized) -> f64 {
    point.cgg_w * sized.width * 1e-6
}

/// The stage at a corner with X loaded by `load_resistance` (infinite for
/// an open X) and `load_capacitance`.
pub fn stage(
    tables: &mut Tables,
    ccii: &Ccii,
    corner: &Corner,
    load_resistance: f64,
    load_capacitance: f64,
) -> Result<Stage> {
    let mut point = |sized: &Sized| at_corner(tables, corner, sized);
    let pair = point(&ccii.pair)?;
    let fold = point(&ccii.fold)?;
    let cascode_n = point(&ccii.cascode_n)?;
    let load = point(&ccii.load)?;
    let cascode_p = point(&ccii.cascode_p)?;
    let sink = point(&ccii.sink)?;
    let source = point(&ccii.source)?;

    let down = gm(&cascode_n, &ccii.cascode_n)
        / gds(&cascode_n, &ccii.cascode_n)
        / (gds(&fold, &ccii.fold) + gds(&pair, &ccii.pair));
    let up = gm(&cascode_p, &ccii.cascode_p) / gds(&cascode_p, &ccii.cascode_p) / gds(&load, &ccii.load);
    let g1 = 1.0 / down + 1.0 / up;

    let factors = super::at_corner(&ccii.passive_factors, &corner.name, "passives of the CCII")?;
    let source_gates = 2.0 * cgg(&source, &ccii.source);
    let coupling = ccii.coupling * factors.coupling;
    let divided = coupling / (coupling + source_gates);
    let gm_sink = gm(&sink, &ccii.sink);
    let gm_out = gm_sink + divided * gm(&source, &ccii.source);
    let c1 = 2.0 * cgg(&sink, &ccii.sink) + coupling * source_gates / (coupling + source_gates);
    let g_x = 1.0 / load_resistance + gds(&sink, &ccii.sink);
    // the mirror node holds the gates of both loads
    let mirror_pole = gm(&load, &ccii.load) / (2.0 * cgg(&load, &ccii.load));
    Ok(Stage {
        gm1: gm(&pair, &ccii.pair),
        g1,
        c1,
        gm_out,
        g_x,
        c_x: load_capacitance + cgg(&pair, &ccii.pair),
        sink_share: gm_sink / gm_out,
        compensation_factor: factors.compensation,
        nulling_factor: factors.nulling,
        mirror_pole,
    })
}

// RESPONSE
/// X over Y of the follower and the X node voltage per injected current,
/// from the two node equations of the half at one frequency.
fn solve(stage: &Stage, compensation: &Compensation, frequency: f64, y: f64, injected: f64) -> Complex {
    let s = Complex::new(0.0, 2.0 * std::f64::consts::PI * frequency);
    let yc = compensation.admittance(stage, s);
    let a = real(stage.g1) + s * real(stage.c1) + yc;
    let b = -(stage.feedback(s) + yc);
    let c = real(stage.gm_out) - yc;
    let d = real(stage.g_x) + s * real(stage.c_x) + yc;
    let right1 = real(-stage.gm1 * y);
    let right2 = real(injected);
    let determinant = a * d - b * c;
    (a * right2 - c * right1) / determinant
}

/// Loop gain of the follower broken at the pair's X input: the X voltage
/// that a unit signal there returns, with the sign that negative feedback
/// makes positive.
pub fn loop_gain(stage: &Stage, compensation: &Compensation, frequency: f64) -> Complex {
    let s = Complex::new(0.0, 2.0 * std::f64::consts::PI * frequency);
    let yc = compensation.admittance(stage, s);
    // out: gm1 v_sense = V1 (G1 + s C1 + Yc) - V2 Yc; X: (gm_out - Yc) V1 + V2 (G_X + s C_X + Yc) = 0
    let a = real(stage.g1) + s * real(stage.c1) + yc;
    let b = -yc;
    let c = real(stage.gm_out) - yc;
    let d = real(stage.g_x) + s * real(stage.c_x) + yc;
    let v2 = -(c * stage.feedback(s)) / (a * d - b * c);
    -v2
}

/// Phase margin in degrees at the first crossing of unit loop gain; None
/// when the loop gain never falls through 1 in the swept range.
pub fn phase_margin(stage: &Stage, compensation: &Compensation) -> Option<f64> {
    let steps = ((HIGH / LOW).log10() * PER_DECADE as f64) as usize;
    let mut previous = loop_gain(stage, compensation, LOW);
    if previous.abs() <= 1.0 {
        return None;
    }
    let mut unwrapped = previous.arg();
    for step in 1..=steps {
        let frequency = LOW * 10f64.powf(step as f64 / PER_DECADE as f64);
        let gain = loop_gain(stage, compensation, frequency);
        let mut change = gain.arg() - previous.arg();
        while change > std::f64::consts::PI {
            change -= 2.0 * std::f64::consts::PI;
        }
        while change < -std::f64::consts::PI {
            change += 2.0 * std::f64::consts::PI;
        }
        unwrapped += change;
        if gain.abs() <= 1.0 {
            return Some(180.0 + unwrapped.to_degrees());
        }
        previous = gain;
    }
    None
}

pub fn follower(stage: &Stage, compensation: &Compensation, frequency: f64) -> Complex {
    solve(stage, compensation, frequency, 1.0, 0.0)
}

/// Closed-loop impedance at X, Ohm.
pub fn x_impedance(stage: &Stage, compensation: &Compensation, frequency: f64) -> f64 {
    solve(stage, compensation, frequency, 0.0, 1.0).abs()
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Response {
    /// -3 dB frequency against the low-frequency gain, Hz.
    pub bandwidth: f64,
    pub peaking_db: f64,
    /// Frequency of the peak, Hz; the low end when there is none.
    pub peak_frequency: f64,
}

const LOW: f64 = 1e3;
const HIGH: f64 = 1e11;
const PER_DECADE: usize = 200;

pub fn response(stage: &Stage, compensation: &Compensation) -> Response {
    let reference = follower(stage, compensation, LOW).abs();
    let mut peak = (reference, LOW);
    let mut previous = LOW;
    let mut bandwidth = f64::INFINITY;
    let steps = ((HIGH / LOW).log10() * PER_DECADE as f64) as usize;
    for step in 1..=steps {
        let frequency = LOW * 10f64.powf(step as f64 / PER_DECADE as f64);
        let gain = follower(stage, compensation, frequency).abs();
        if gain > peak.0 {
            peak = (gain, frequency);
        }
        if gain < reference / 2f64.sqrt() {
            let (mut low, mut high) = (previous, frequency);
            for _ in 0..50 {
                let middle = (low * high).sqrt();
                if follower(stage, compensation, middle).abs() < reference / 2f64.sqrt() {
                    high = middle;
                } else {
                    low = middle;
                }
            }
            bandwidth = (low * high).sqrt();
            break;
        }
        previous = frequency;
    }
    Response {
        bandwidth,
        peaking_db: 20.0 * (peak.0 / reference).log10(),
        peak_frequency: peak.1,
    }
}

// LADDER LOAD
/// Resistance into o1 of the ideal ladder, in units of R_u, with o2 held and
/// the input left open; None where no switch to o1 conducts.
pub fn ladder_resistance(circuit: &Circuit, code: u8) -> Result<Option<f64>> {
    let unit = circuit
        .instances
        .iter()
        .filter_map(|i| match &i.part {
            Part::Device(device) => device.mos().map(|m| m.w / m.l * m.multiplier as f64),
            Part::Circuit(_) => None,
        })
        .fold(0.0, f64::max);
    let resistance = crate::circuit::input_resistance(circuit, "o1", &["o2"], &cdn::on_nets(code))?;
    Ok(resistance.map(|r| r * unit))
}

// CHOICE
const CC_STEP: f64 = 0.02e-12;
const CC_MAX: f64 = 5e-12;

/// The loads that the stage must hold at a corner: the follower's, or the
/// ladder's at each code.
pub fn loads(draft: &Draft, corner: &Corner, load: Load) -> Result<Vec<(String, f64, f64)>> {
    match load {
        Load::Follower => {
            // the follower bench's load first, then X with rx alone as the other benches leave it
            let half_rx = super::half_rx(draft.ladder, draft.factors, draft.segment, &corner.name)?;
            Ok(vec![
                ("follower".into(), half_rx, X_LOAD),
                ("rx alone".into(), half_rx, 0.0),
            ])
        }
        Load::Ladder => {
            let unit = super::at_corner(&draft.ladder.resistance, &corner.name, "ladder unit resistance")?;
            let circuit = cdn::circuit(draft.ladder.unit);
            let mut list = Vec::new();
            for code in 0..8u8 {
                let resistance = ladder_resistance(&circuit, code)?.map_or(f64::INFINITY, |r| r * unit);
                list.push((format!("code {code:03b}"), resistance, 0.0));
            }
            Ok(list)
        }
    }
}

/// The least Cc, with its nulling resistor of `nulling`/gm_out at tt, that
/// holds the peaking and the CCII's phase-margin aim at every corner and
/// load. A loop gain that never reaches 1 has no margin to hold.
pub fn choose(tables: &mut Tables, draft: &Draft, ccii: &Ccii, load: Load) -> Result<Compensation> {
    let typical = draft
        .corners
        .iter()
        .find(|c| c.name == "tt")
        .ok_or_else(|| Error::Design("the limits have no tt corner".into()))?;
    let first = loads(draft, typical, load)?[0].clone();
    let gm_out = stage(tables, ccii, typical, first.1, first.2)?.gm_out;
    let nulling = ccii.choice.nulling / gm_out;
    let mut stages = Vec::new();
    for corner in draft.corners {
        for (_, resistance, capacitance) in loads(draft, corner, load)? {
            stages.push(stage(tables, ccii, corner, resistance, capacitance)?);
        }
    }
    let mut capacitance = CC_STEP;
    while capacitance <= CC_MAX {
        let compensation = Compensation { capacitance, nulling };
        let holds = |stage: &Stage| {
            response(stage, &compensation).peaking_db <= draft.design.block.peaking
                && phase_margin(stage, &compensation).is_none_or(|margin| margin >= ccii.choice.phase_margin)
        };
        if stages.iter().all(holds) {
            return Ok(compensation);
        }
        capacitance += CC_STEP;
    }
    Err(Error::Design(format!(
        "{}: no Cc up to {} pF keeps the peaking within {} dB and the phase margin at {} degrees",
        ccii.name,
        CC_MAX * 1e12,
        draft.design.block.peaking,
        ccii.choice.phase_margin
    )))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::Nfet01v8;

    fn single_pole() -> Stage {
        // a first stage alone drives X through an ideal unity stage
        Stage {
            gm1: 1e-3,
            g1: 1e-9,
            c1: 1e-12,
            gm_out: 1e-3,
            g_x: 1e-3,
            c_x: 1e-18,
            sink_share: 1.0,
            compensation_factor: 1.0,
            nulling_factor: 1.0,
            mirror_pole: f64::INFINITY,
        }
    }

    #[test]
    fn follower_of_one_pole_has_its_bandwidth() {
        // loop gain gm1/(s C1) with a unity output stage: -3 dB at gm1/(2 pi C1)
        let stage = single_pole();
        let none = Compensation {
            capacitance: 0.0,
            nulling: 0.0,
        };
        let response = response(&stage, &none);
        let expected = 1e-3 / (2.0 * std::f64::consts::PI * 1e-12);
        assert!(
            (response.bandwidth / expected - 1.0).abs() < 0.01,
            "{}",
            response.bandwidth
        );
        assert!(response.peaking_db < 0.01);
    }

    #[test]
    fn two_pole_loop_has_its_hand_phase_margin() {
        // loop gain gm1/(s C1) times gm_out/(g_x + s C_x): crossing where the product is 1
        let stage = Stage {
            gm1: 1e-3,
            g1: 1e-12,
            c1: 1e-12,
            gm_out: 1e-3,
            g_x: 1e-3,
            c_x: 1e-12,
            sink_share: 1.0,
            compensation_factor: 1.0,
            nulling_factor: 1.0,
            mirror_pole: f64::INFINITY,
        };
        let none = Compensation {
            capacitance: 0.0,
            nulling: 0.0,
        };
        // |T| = (gm1/(w C1)) / sqrt(1 + (w C_x/g_x)^2) = 1 with w0 = 1e9: (1e9/w)^2 = 1 + (w/1e9)^2
        let w = 1e9 * ((5f64.sqrt() - 1.0) / 2.0).sqrt();
        let expected = 180.0 - 90.0 - (w / 1e9).atan().to_degrees();
        let margin = phase_margin(&stage, &none).unwrap();
        assert!((margin - expected).abs() < 0.2, "{margin} against {expected}");
        // a wrong sign in the loop would put it near -expected
        assert!(margin > 0.0);
    }

    #[test]
    fn mirror_pole_takes_its_phase_at_the_crossover() {
        // gm1/(s C1) with a unity output stage crosses at 1e9 rad/s; a mirror
        // pole there as well takes 45 degrees and moves the crossover down
        let stage = Stage {
            mirror_pole: 1e9,
            ..single_pole()
        };
        let none = Compensation {
            capacitance: 0.0,
            nulling: 0.0,
        };
        // |T| = (1e9/w) / sqrt(1 + (w/1e9)^2) = 1 at w = 1e9 sqrt((sqrt(5) - 1)/2)
        let w = 1e9 * ((5f64.sqrt() - 1.0) / 2.0).sqrt();
        let expected = 90.0 - (w / 1e9).atan().to_degrees();
        let margin = phase_margin(&stage, &none).unwrap();
        assert!((margin - expected).abs() < 0.3, "{margin} against {expected}");
        let without = phase_margin(&single_pole(), &none).unwrap();
        assert!((without - 90.0).abs() < 0.3, "{without}");
    }

    #[test]
    fn corner_passives_scale_cc_and_its_resistor() {
        let stage = Stage {
            gm1: 1e-3,
            g1: 1e-7,
            c1: 0.5e-12,
            gm_out: 5e-4,
            g_x: 2.5e-4,
            c_x: 1.4e-12,
            sink_share: 1.0,
            compensation_factor: 0.9,
            nulling_factor: 1.2,
            mirror_pole: f64::INFINITY,
        };
        let at_corner = Compensation {
            capacitance: 1e-12,
            nulling: 2000.0,
        };
        let nominal = Stage {
            compensation_factor: 1.0,
            nulling_factor: 1.0,
            ..stage
        };
        let scaled = Compensation {
            capacitance: 0.9e-12,
            nulling: 2400.0,
        };
        for frequency in [1e6, 3e7, 1e8] {
            let a = follower(&stage, &at_corner, frequency);
            let b = follower(&nominal, &scaled, frequency);
            assert!((a - b).abs() < 1e-12, "{frequency}: {a:?} against {b:?}");
        }
        // and the other way round differs
        let c = follower(&nominal, &at_corner, 3e7);
        assert!((follower(&stage, &at_corner, 3e7) - c).abs() > 1e-4);
    }

    #[test]
    fn two_poles_peak_as_their_q_says() {
        // Q = w0 Rx Cx with w0 = sqrt(gm1 gm_out / (C1 Cx)); Q = 2 peaks by 6.3 dB
        let stage = Stage {
            gm1: 1e-3,
            g1: 1e-12,
            c1: 1e-12,
            gm_out: 4e-3,
            g_x: 1.0 / 2000.0,
            c_x: 0.25e-12,
            sink_share: 1.0,
            compensation_factor: 1.0,
            nulling_factor: 1.0,
            mirror_pole: f64::INFINITY,
        };
        let w0 = (stage.gm1 * stage.gm_out / (stage.c1 * stage.c_x)).sqrt();
        let q = w0 * stage.c_x / stage.g_x;
        assert!((q - 2.0).abs() < 1e-9);
        let peak = q / (1.0 - 1.0 / (4.0 * q * q)).sqrt();
        let none = Compensation {
            capacitance: 0.0,
            nulling: 0.0,
        };
        let response = response(&stage, &none);
        assert!(
            (response.peaking_db - 20.0 * peak.log10()).abs() < 0.1,
            "{}",
            response.peaking_db
        );
    }

    #[test]
    fn x_impedance_at_low_frequency_is_one_over_loop_gain() {
        let stage = Stage {
            gm1: 1e-3,
            g1: 1e-6,
            c1: 1e-12,
            gm_out: 1e-3,
            g_x: 1e-4,
            c_x: 1e-12,
            sink_share: 1.0,
            compensation_factor: 1.0,
            nulling_factor: 1.0,
            mirror_pole: f64::INFINITY,
        };
        let none = Compensation {
            capacitance: 0.0,
            nulling: 0.0,
        };
        // 1/(g_x + gm1 gm_out / g1) = 1/(1e-4 + 1) Ohm
        let z = x_impedance(&stage, &none, 1.0);
        assert!((z - 1.0 / (1e-4 + 1.0)).abs() < 1e-3, "{z}");
    }

    #[test]
    fn ladder_output_resistance_by_code() {
        let circuit = cdn::circuit(Nfet01v8::new(5.0, 2.0, 1, 1).unwrap());
        assert_eq!(ladder_resistance(&circuit, 0).unwrap(), None);
        // code 100: o1 takes the MSB leg, 2 R_u down to node 2, whose rest of the
        // ladder is 2 R_u to o2: 4 R_u
        let r = ladder_resistance(&circuit, 4).unwrap().unwrap();
        assert!((r - 4.0).abs() < 1e-9, "{r}");
        for code in 1..8 {
            assert!(ladder_resistance(&circuit, code).unwrap().unwrap() > 1.0);
        }
    }
}
