use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::gmid;
use crate::pdk;

/// Our own choices for the design, as `designs/*.toml` gives them.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub kit: String,
    pub signal: Signal,
    pub operating_range: OperatingRange,
    pub block: Block,
    pub input_pair: InputPair,
    pub roles: Roles,
    pub ccii_in: CciiChoice,
    pub ccii_out: CciiChoice,
    pub cmfb: CmfbChoice,
    pub inverter: InverterChoice,
    pub cdn: LadderChoice,
    #[serde(default)]
    pub alpha_mismatch_run: Vec<MismatchRun>,
    #[serde(default)]
    pub z_offset_run: Vec<OffsetRun>,
    #[serde(default)]
    pub z_offset_terms_run: Vec<OffsetTermsRun>,
    #[serde(default)]
    pub x_impedance_run: Vec<ImpedanceRun>,
    #[serde(default)]
    pub hd3_run: Vec<Hd3Run>,
    #[serde(default)]
    pub alpha_run: Vec<AlphaRun>,
}

/// The alpha and alpha_mc benches on the schematic of the design file's
/// sizing at one corner and code 111, against which the sizing note holds
/// the alpha lines.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct AlphaRun {
    pub corner: String,
    /// abs(alpha - 7/8) of the alpha bench.
    pub error: f64,
    /// Mean and sigma of alpha - 7/8 over the samples of alpha_mc.
    pub mean: f64,
    pub sigma: f64,
    pub run: String,
}

/// An hd3 bench run on the schematic at one rx and corner: the worst hd3
/// over the codes, from which the sizer predicts hd3 at another rx.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Hd3Run {
    pub corner: String,
    /// rx of the run's netlist at tt, Ohm.
    pub rx: f64,
    /// dBc, as the bench printed it.
    pub hd3: f64,
    /// Whether the prediction takes this run, or only holds against it.
    pub fit: bool,
    pub run: String,
}

/// A z_offset_terms bench run on the schematic of the design file's sizing:
/// three sigma of each term of vos_y at one code, V.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct OffsetTermsRun {
    pub code: u8,
    pub x_offset_out: f64,
    pub quiescent_out: f64,
    pub cmfb: f64,
    pub copy_in: f64,
    pub x_offset_in: f64,
    pub total: f64,
    pub run: String,
}

impl OffsetTermsRun {
    /// The terms in the order of the sizer's budget, with their names.
    pub fn terms(&self) -> [(&'static str, f64); 5] {
        [
            ("X offset of ccii_out", self.x_offset_out),
            ("Quiescent copy of ccii_out", self.quiescent_out),
            ("Common-mode loop", self.cmfb),
            ("Z copy of ccii_in", self.copy_in),
            ("X offset of ccii_in", self.x_offset_in),
        ]
    }
}

/// An x_impedance bench run on the schematic, |Z| of the X of ccii_out at
/// 1 MHz. `model` holds the sizer's figure of a ccii_out sizing that the
/// design file no longer gives; without it the note takes the model at the
/// design file's sizing.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ImpedanceRun {
    pub ccii_out: String,
    pub corner: String,
    pub code: u8,
    /// Ohm, as the bench printed it.
    pub bench: f64,
    #[serde(default)]
    pub model: Option<f64>,
    pub run: String,
}

/// A z_offset bench run on the schematic at one output sizing of ccii_in,
/// against which the sizer holds its Z offset budget.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct OffsetRun {
    pub sink_l: f64,
    pub source_l: f64,
    pub quiescent: f64,
    /// Sigma of vos_y over the samples at code 001, V, as the bench printed it.
    pub sigma_001: f64,
    /// The same at code 111.
    pub sigma_111: f64,
    pub run: String,
}

impl OffsetRun {
    pub fn output(&self, choice: &CciiChoice) -> OutputPoint {
        choice.output_at(self.sink_l, self.source_l, self.quiescent)
    }
}

/// An alpha_mc bench run on the schematic at one output sizing of ccii_in,
/// to which the sizer fits its alpha mismatch line.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct MismatchRun {
    pub sink_l: f64,
    pub source_l: f64,
    pub quiescent: f64,
    /// Sigma of alpha over the samples at code 111, as the bench printed it.
    pub sigma: f64,
    /// Whether the line is fitted to this run, or only held against it.
    pub fit: bool,
    /// The run that measured it.
    pub run: String,
}

impl MismatchRun {
    pub fn output(&self, choice: &CciiChoice) -> OutputPoint {
        choice.output_at(self.sink_l, self.source_l, self.quiescent)
    }
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Signal {
    /// Common mode of every signal node, V.
    pub vcm: f64,
    /// Peak swing of each side around `vcm`, V.
    pub swing: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct OperatingRange {
    /// Least and greatest supply, V.
    pub supply: [f64; 2],
    /// Least and greatest temperature, C.
    pub temperature: [i32; 2],
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Block {
    /// Candidates for rx at tt, two ladder units and two segments, Ohm, in
    /// rising order.
    pub rx: Vec<f64>,
    /// Margin that hd3 keeps inside its row at every corner, dB.
    #[serde(default)]
    pub hd3_margin: f64,
    /// Width of rx and of the ladder series resistors rs, um.
    pub resistor_width: f64,
    /// Reference current sunk at the ibias port, A.
    pub ibias: f64,
    /// Current of each bias branch, A.
    pub bias_branch: f64,
    /// Follower bandwidth that the sizer aims at, Hz.
    pub bandwidth: f64,
    /// Largest peaking of the follower, dB.
    pub peaking: f64,
}

/// PMOS input pair of both CCIIs and its tail.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct InputPair {
    /// Drain current per width, uA/um.
    pub density: f64,
    pub l: f64,
    /// Source-drain voltage left to the tail, V.
    pub tail_vsd: f64,
}

/// gm/ID at tt and 27 C, which fixes the current density, and L in um.
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Role {
    pub gm_id: f64,
    pub l: f64,
}

/// Device roles that both CCIIs and the bias share.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Roles {
    /// NMOS current sources on the ibias mirror line.
    pub source_n: Role,
    /// PMOS current sources, the tails among them.
    pub source_p: Role,
    pub cascode_n: Role,
    pub cascode_p: Role,
    /// PMOS mirror load of the folded cascode.
    pub load_p: Role,
    /// Voltage of the folding nodes, V.
    pub fold: f64,
    /// Headroom left above Vdsat of every cascoded PMOS, V.
    pub cascode_margin: f64,
}

/// An output device of a CCII: gm/ID at tt, and L in um where the design
/// file fixes it rather than the search.
#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Output {
    pub gm_id: f64,
    #[serde(default)]
    pub l: Option<f64>,
}

/// The lengths and currents among which the sizer chooses the output
/// devices of a CCII.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct OutputSearch {
    /// Sink lengths, um, each a table length.
    pub sink_l: Vec<f64>,
    /// Source lengths, um, each a table length.
    pub source_l: Vec<f64>,
    /// Quiescent currents of each output and copy device, A.
    pub quiescent: Vec<f64>,
    /// Largest three sigma of the code-independent Z offset terms of this
    /// CCII, referred to Y, V.
    pub z_offset: f64,
}

/// One sizing of the output devices: both roles and the quiescent current.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct OutputPoint {
    pub sink: Role,
    pub source: Role,
    pub quiescent: f64,
}

/// Currents and output devices of one CCII; the roles give the rest.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CciiChoice {
    /// Tail current of each half, A.
    pub tail: f64,
    /// Current of each folded branch, A.
    pub branch: f64,
    /// Quiescent current of each output and copy device, A, where the
    /// design file fixes it.
    #[serde(default)]
    pub quiescent: Option<f64>,
    /// Output source over its replica, in current.
    pub replica_ratio: u32,
    pub sink: Output,
    pub source: Output,
    #[serde(default)]
    pub search: Option<OutputSearch>,
    /// Coupling capacitor to the PMOS source gate, F.
    pub coupling: f64,
    /// Bias resistor of the PMOS source gate, Ohm.
    pub bias_resistor: f64,
    /// Nulling resistor in series with Cc, in units of 1/gm_out.
    pub nulling: f64,
    /// Phase margin that the sizer's model must keep, degrees.
    pub phase_margin: f64,
    /// Pair density of this CCII where it differs from the input pair's, uA/um.
    #[serde(default)]
    pub pair_density: Option<f64>,
    /// Length of the fold sinks where it differs from the NMOS sources', um.
    #[serde(default)]
    pub fold_l: Option<f64>,
    /// Mirror load role where it differs from the shared one.
    #[serde(default)]
    pub load: Option<Role>,
}

impl CciiChoice {
    /// The output sizing that the design file fixes, or None under a search.
    pub fn fixed_output(&self) -> Option<OutputPoint> {
        Some(OutputPoint {
            sink: Role {
                gm_id: self.sink.gm_id,
                l: self.sink.l?,
            },
            source: Role {
                gm_id: self.source.gm_id,
                l: self.source.l?,
            },
            quiescent: self.quiescent?,
        })
    }

    /// Every output sizing that the sizer may take, in the order of the
    /// search lists.
    pub fn outputs(&self) -> Vec<OutputPoint> {
        let Some(search) = &self.search else {
            return self.fixed_output().into_iter().collect();
        };
        let mut points = Vec::new();
        for &sink_l in &search.sink_l {
            for &source_l in &search.source_l {
                for &quiescent in &search.quiescent {
                    points.push(self.output_at(sink_l, source_l, quiescent));
                }
            }
        }
        points
    }

    /// The output devices at the given lengths, um, and current, A, with
    /// this CCII's gm/ID.
    pub fn output_at(&self, sink_l: f64, source_l: f64, quiescent: f64) -> OutputPoint {
        OutputPoint {
            sink: Role {
                gm_id: self.sink.gm_id,
                l: sink_l,
            },
            source: Role {
                gm_id: self.source.gm_id,
                l: source_l,
            },
            quiescent,
        }
    }

    /// Either the design file fixes every output figure or a search gives
    /// them all.
    fn check_output(&self, name: &str) -> std::result::Result<(), String> {
        let fixed = [
            ("sink.l", self.sink.l),
            ("source.l", self.source.l),
            ("quiescent", self.quiescent),
        ];
        for (key, value) in fixed {
            if let Some(value) = value.filter(|v| !(*v > 0.0)) {
                return Err(format!("{name}.{key} must be above 0, not {value}"));
            }
        }
        let Some(search) = &self.search else {
            if let Some((key, _)) = fixed.iter().find(|(_, value)| value.is_none()) {
                return Err(format!("{name}.{key} is missing and {name}.search is not given"));
            }
            return Ok(());
        };
        if let Some((key, _)) = fixed.iter().find(|(_, value)| value.is_some()) {
            return Err(format!(
                "{name}.{key} is chosen by {name}.search, so it may not be given"
            ));
        }
        for (key, lengths) in [("sink_l", &search.sink_l), ("source_l", &search.source_l)] {
            if lengths.is_empty() {
                return Err(format!("{name}.search.{key} is empty"));
            }
            if let Some(length) = lengths
                .iter()
                .find(|l| !gmid::LENGTHS.iter().any(|table| (*table - **l).abs() < 1e-9))
            {
                return Err(format!(
                    "{name}.search.{key} holds {length} um, which is not a table length ({:?})",
                    gmid::LENGTHS
                ));
            }
        }
        if search.quiescent.is_empty() {
            return Err(format!("{name}.search.quiescent is empty"));
        }
        if let Some(current) = search.quiescent.iter().find(|c| !(**c > 0.0)) {
            return Err(format!("{name}.search.quiescent must be above 0, not {current}"));
        }
        if !(search.z_offset > 0.0) {
            return Err(format!(
                "{name}.search.z_offset must be above 0, not {}",
                search.z_offset
            ));
        }
        Ok(())
    }
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CmfbChoice {
    /// Tail current of each sensing pair, A.
    pub tail: f64,
    /// Standing correction current at each Z, A.
    pub correction: f64,
    /// Length of the correction sinks and of the sensing diode and mirror, um.
    pub sink_l: f64,
    /// Length of the standing sources, um.
    pub standing_l: f64,
    /// Miller capacitor across each correction sink, F.
    pub compensation: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct InverterChoice {
    pub wn: f64,
    pub wp: f64,
    pub l: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LadderChoice {
    /// On-resistance of one unit at tt, the input resistance of the ladder, Ohm.
    pub resistance: f64,
    pub unit_l: f64,
    pub unit_fingers: u32,
}

impl Design {
    pub fn parse(text: &str, origin: &str) -> Result<Design> {
        let design: Design = toml::from_str(text).map_err(|e| Error::Design(format!("{origin}: {e}")))?;
        pdk::check_kit(&design.kit)?;
        design.check().map_err(|e| Error::Design(format!("{origin}: {e}")))?;
        Ok(design)
    }

    fn check(&self) -> std::result::Result<(), String> {
        let mut positive = vec![
            ("signal.vcm", self.signal.vcm),
            ("block.resistor_width", self.block.resistor_width),
            ("block.ibias", self.block.ibias),
            ("block.bias_branch", self.block.bias_branch),
            ("block.bandwidth", self.block.bandwidth),
            ("block.peaking", self.block.peaking),
            ("input_pair.density", self.input_pair.density),
            ("input_pair.l", self.input_pair.l),
            ("input_pair.tail_vsd", self.input_pair.tail_vsd),
            ("roles.fold", self.roles.fold),
            ("roles.cascode_margin", self.roles.cascode_margin),
            ("cmfb.tail", self.cmfb.tail),
            ("cmfb.correction", self.cmfb.correction),
            ("cmfb.compensation", self.cmfb.compensation),
            ("cmfb.sink_l", self.cmfb.sink_l),
            ("cmfb.standing_l", self.cmfb.standing_l),
            ("cdn.resistance", self.cdn.resistance),
        ];
        let roles = [
            ("roles.source_n", self.roles.source_n),
            ("roles.source_p", self.roles.source_p),
            ("roles.cascode_n", self.roles.cascode_n),
            ("roles.cascode_p", self.roles.cascode_p),
            ("roles.load_p", self.roles.load_p),
        ];
        if self.block.rx.is_empty() {
            return Err("block.rx needs at least one candidate".into());
        }
        for pair in self.block.rx.windows(2) {
            if !(pair[0] < pair[1]) {
                return Err(format!("block.rx must rise, not {} then {}", pair[0], pair[1]));
            }
        }
        for rx in &self.block.rx {
            positive.push(("block.rx", *rx));
        }
        if !(self.block.hd3_margin >= 0.0) {
            return Err(format!("block.hd3_margin must not be negative, not {}", self.block.hd3_margin));
        }
        for (name, role) in roles {
            positive.push((name, role.gm_id));
            positive.push((name, role.l));
        }
        positive.push(("ccii_in.sink", self.ccii_in.sink.gm_id));
        positive.push(("ccii_in.source", self.ccii_in.source.gm_id));
        positive.push(("ccii_out.sink", self.ccii_out.sink.gm_id));
        positive.push(("ccii_out.source", self.ccii_out.source.gm_id));
        if self.ccii_out.search.is_some() {
            return Err(
                "ccii_out takes its output devices from the design file, so ccii_out.search may not be given".into(),
            );
        }
        for (name, ccii) in [("ccii_in", &self.ccii_in), ("ccii_out", &self.ccii_out)] {
            ccii.check_output(name)?;
            for value in [ccii.tail, ccii.branch, ccii.coupling, ccii.bias_resistor] {
                positive.push((name, value));
            }
            if ccii.replica_ratio == 0 {
                return Err(format!("{name}.replica_ratio must be at least 1"));
            }
            for (key, value) in [("pair_density", ccii.pair_density), ("fold_l", ccii.fold_l)] {
                if let Some(value) = value.filter(|v| !(*v > 0.0)) {
                    return Err(format!("{name}.{key} must be above 0, not {value}"));
                }
            }
            if !(ccii.phase_margin > 0.0 && ccii.phase_margin < 90.0) {
                return Err(format!(
                    "{name}.phase_margin must lie between 0 and 90, not {}",
                    ccii.phase_margin
                ));
            }
            if !(ccii.nulling >= 0.0) {
                return Err(format!("{name}.nulling must not be negative, not {}", ccii.nulling));
            }
        }
        for run in &self.z_offset_run {
            for value in [run.sink_l, run.source_l, run.quiescent, run.sigma_001, run.sigma_111] {
                positive.push(("z_offset_run", value));
            }
        }
        for run in &self.alpha_mismatch_run {
            for value in [run.sink_l, run.source_l, run.quiescent, run.sigma] {
                positive.push(("alpha_mismatch_run", value));
            }
        }
        for run in &self.z_offset_terms_run {
            if !(1..8).contains(&run.code) {
                return Err(format!(
                    "z_offset_terms_run.code must lie between 1 and 7, not {}",
                    run.code
                ));
            }
            for (_, value) in run.terms() {
                positive.push(("z_offset_terms_run", value));
            }
            positive.push(("z_offset_terms_run", run.total));
        }
        for run in &self.x_impedance_run {
            if run.code > 7 {
                return Err(format!(
                    "x_impedance_run.code must lie between 0 and 7, not {}",
                    run.code
                ));
            }
            positive.push(("x_impedance_run", run.bench));
            if let Some(model) = run.model {
                positive.push(("x_impedance_run", model));
            }
        }
        for (name, value) in positive {
            if !(value > 0.0) {
                return Err(format!("{name} must be above 0, not {value}"));
            }
        }
        if !(self.signal.swing >= 0.0) {
            return Err(format!("signal.swing must not be negative, not {}", self.signal.swing));
        }
        let [low, high] = self.operating_range.supply;
        if !(low > 0.0 && high >= low) {
            return Err(format!(
                "operating_range.supply must rise from above 0, not {low} to {high}"
            ));
        }
        let [cold, hot] = self.operating_range.temperature;
        if hot < cold {
            return Err(format!("operating_range.temperature must rise, not {cold} to {hot}"));
        }
        Ok(())
    }

    pub fn load(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
        Design::parse(&text, &path.display().to_string())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = include_str!("../designs/dpccii.toml");

    #[test]
    fn reads_the_ladder_unit() {
        let design = Design::parse(GOOD, "test").unwrap();
        assert_eq!(design.cdn.resistance, 2000.0);
    }

    #[test]
    fn unknown_key_is_named() {
        let text = GOOD.replace("unit_fingers", "unit_fingerz");
        assert_ne!(text, GOOD);
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("unit_fingerz"), "{error}");
    }

    #[test]
    fn falling_supply_range_fails() {
        let text = GOOD.replace("supply = [1.62, 1.98]", "supply = [1.98, 1.62]");
        assert_ne!(text, GOOD);
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("operating_range.supply"), "{error}");
    }

    #[test]
    fn zero_sink_gm_id_fails() {
        let text = GOOD.replace("sink = { gm_id = 11.0", "sink = { gm_id = 0.0");
        assert_ne!(text, GOOD);
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("ccii_in.sink"), "{error}");
    }

    #[test]
    fn own_pair_density_must_be_positive() {
        let text = GOOD.replace("pair_density = 0.05", "pair_density = 0.0");
        assert_ne!(text, GOOD);
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("ccii_out.pair_density"), "{error}");
        let text = GOOD.replace("pair_density = 0.05", "pair_density = 0.03");
        assert_eq!(Design::parse(&text, "test").unwrap().ccii_out.pair_density, Some(0.03));
    }

    #[test]
    fn correction_sink_length_must_be_positive() {
        let text = GOOD.replace("sink_l = 8.0", "sink_l = 0.0");
        assert_ne!(text, GOOD);
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("cmfb.sink_l"), "{error}");
        let text = GOOD.replace("standing_l = 4.0\n", "");
        assert!(Design::parse(&text, "test").is_err());
    }

    #[test]
    fn terms_run_off_its_codes_or_garbled_fails() {
        let text = GOOD.replace("[[z_offset_terms_run]]\ncode = 1", "[[z_offset_terms_run]]\ncode = 0");
        assert_ne!(text, GOOD);
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("z_offset_terms_run.code"), "{error}");
        let text = GOOD.replace("cmfb = 0.00324", "cmfb = -0.00324");
        assert_ne!(text, GOOD);
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("z_offset_terms_run"), "{error}");
        let text = GOOD.replace("cmfb = 0.00324", "cmfb = \"0.00324x\"");
        assert!(Design::parse(&text, "test").is_err());
    }

    #[test]
    fn impedance_run_off_its_codes_or_garbled_fails() {
        let text = GOOD.replace("code = 3\nbench = 689.0", "code = 8\nbench = 689.0");
        assert_ne!(text, GOOD);
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("x_impedance_run.code"), "{error}");
        let text = GOOD.replace("model = 563.0", "model = 0.0");
        assert_ne!(text, GOOD);
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("x_impedance_run"), "{error}");
        let text = GOOD.replace("bench = 689.0", "bench = \"689x\"");
        assert!(Design::parse(&text, "test").is_err());
    }

    #[test]
    fn search_lists_every_candidate() {
        let design = Design::parse(GOOD, "test").unwrap();
        let search = design.ccii_in.search.as_ref().unwrap();
        let outputs = design.ccii_in.outputs();
        assert_eq!(
            outputs.len(),
            search.sink_l.len() * search.source_l.len() * search.quiescent.len()
        );
        assert_eq!(outputs[0].sink.l, search.sink_l[0]);
        assert_eq!(outputs[1].quiescent, search.quiescent[1]);
        assert_eq!(design.ccii_in.fixed_output(), None);
        assert!(design.ccii_out.fixed_output().is_some());
    }

    #[test]
    fn searched_figure_given_as_well_fails() {
        let text = GOOD.replace("sink = { gm_id = 11.0 }", "sink = { gm_id = 11.0, l = 2.0 }");
        assert_ne!(text, GOOD);
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("ccii_in.sink.l is chosen by ccii_in.search"), "{error}");
    }

    #[test]
    fn search_length_off_the_table_fails() {
        let text = GOOD.replace("sink_l = [0.5, 1.0, 2.0, 4.0]", "sink_l = [0.5, 1.5]");
        assert_ne!(text, GOOD);
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("holds 1.5 um, which is not a table length"), "{error}");
        let text = GOOD.replace("sink_l = [0.5, 1.0, 2.0, 4.0]", "sink_l = []");
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("ccii_in.search.sink_l is empty"), "{error}");
    }

    #[test]
    fn fixed_output_missing_a_figure_fails() {
        let text = GOOD.replace("quiescent = 22e-6\n", "");
        assert_ne!(text, GOOD);
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("ccii_out.quiescent is missing"), "{error}");
    }

    #[test]
    fn search_on_ccii_out_fails() {
        let text = GOOD.replace(
            "[cmfb]",
            "[ccii_out.search]\nsink_l = [4.0]\nsource_l = [4.0]\nquiescent = [22e-6]\nz_offset = 0.01\n\n[cmfb]",
        );
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("ccii_out.search may not be given"), "{error}");
    }

    #[test]
    fn garbled_run_fails() {
        let text = GOOD.replace("sigma = 0.00267", "sigma = \"0.00267x\"");
        assert_ne!(text, GOOD);
        assert!(Design::parse(&text, "test").is_err());
        let text = GOOD.replace("sigma_111 = 0.00582", "sigma_111 = -0.00582");
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("z_offset_run"), "{error}");
    }

    #[test]
    fn unknown_kit_fails() {
        let text = GOOD.replace("sky130A", "nokit");
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
    }

    // X RESISTOR
    /// The design file with the line of `key` in [block] given as `value`.
    fn with_block(key: &str, value: &str) -> String {
        let mut section = "";
        let mut found = 0;
        let mut lines = Vec::new();
        for line in GOOD.lines() {
            if line.starts_with('[') {
                section = line.trim();
            }
            if section == "[block]" && line.starts_with(&format!("{key} =")) {
                lines.push(format!("{key} = {value}"));
                found += 1;
            } else {
                lines.push(line.to_string());
            }
        }
        assert_eq!(found, 1, "{key} in [block]");
        lines.join("\n") + "\n"
    }

    #[test]
    fn rx_without_candidates_fails() {
        let error = Design::parse(&with_block("rx", "[]"), "test").unwrap_err().to_string();
        assert!(error.contains("block.rx"), "{error}");
    }

    #[test]
    fn rx_candidates_must_rise() {
        let design = Design::parse(&with_block("rx", "[8000.0, 9000.0]"), "test").unwrap();
        assert_eq!(design.block.rx, [8000.0, 9000.0]);
        for value in ["[9000.0, 8000.0]", "[9000.0, 9000.0]", "[8000.0, 10000.0, 9000.0]"] {
            let error = Design::parse(&with_block("rx", value), "test").unwrap_err().to_string();
            assert!(error.contains("block.rx must rise"), "{value}: {error}");
        }
    }

    #[test]
    fn rx_candidate_not_above_zero_fails() {
        for value in ["[0.0, 9000.0]", "[-1.0, 9000.0]"] {
            let error = Design::parse(&with_block("rx", value), "test").unwrap_err().to_string();
            assert!(error.contains("block.rx must be above 0"), "{value}: {error}");
        }
    }

    #[test]
    fn rx_as_one_value_or_garbled_fails() {
        for value in ["8000.0", "[\"8000x\"]", "[8000.0, 9000.0"] {
            assert!(Design::parse(&with_block("rx", value), "test").is_err(), "{value}");
        }
    }

    #[test]
    fn negative_hd3_margin_fails() {
        let design = Design::parse(&with_block("hd3_margin", "0.0"), "test").unwrap();
        assert_eq!(design.block.hd3_margin, 0.0);
        let error = Design::parse(&with_block("hd3_margin", "-0.1"), "test")
            .unwrap_err()
            .to_string();
        assert!(error.contains("block.hd3_margin"), "{error}");
        assert!(Design::parse(&with_block("hd3_margin", "\"3x\""), "test").is_err());
    }

    #[test]
    fn hd3_run_without_fit_or_with_an_unknown_key_fails() {
        let run = "[[hd3_run]]\ncorner = \"tt\"\nrx = 10000.0\nhd3 = -55.153\nfit = true\n";
        assert!(GOOD.contains(run));
        let text = GOOD.replacen(run, "[[hd3_run]]\ncorner = \"tt\"\nrx = 10000.0\nhd3 = -55.153\n", 1);
        assert!(Design::parse(&text, "test").is_err());
        let text = GOOD.replacen(run, &format!("{run}margin = 1.0\n"), 1);
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("margin"), "{error}");
    }
}
