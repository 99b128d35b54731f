use super::{at_output, budget, Common, Rows, Sizing, ALPHA_SHARE};
use crate::design::{Design, MismatchRun, OffsetRun, OutputPoint};
use crate::error::{Error, Result};
use crate::gmid::passives::Passives;
use crate::gmid::Tables;

/// The alpha mismatch line of the sizer fitted to two alpha_mc runs by the
/// area law: three sigma squared is a fixed part plus the copy line of
/// ccii_in squared, scaled.
#[derive(Clone, Debug, PartialEq)]
pub struct MismatchFit {
    /// Everything but the copy of ccii_in, three sigma.
    pub others: f64,
    /// Factor on the sizer's copy line of ccii_in.
    pub scale: f64,
    /// Each run with the sizer's unfitted copy line and RSS at its sizing.
    pub runs: Vec<(MismatchRun, f64, f64)>,
}

impl MismatchFit {
    pub fn line(&self, copy_in: f64) -> f64 {
        (self.others.powi(2) + (self.scale * copy_in).powi(2)).sqrt()
    }
}

/// The fit to the design file's alpha_mismatch runs marked for it; None
/// where it gives no runs, and an error where other than two are marked.
pub(super) fn mismatch_fit(
    tables: &mut Tables,
    design: &Design,
    passives: &Passives,
    common: &Common,
    rows: &Rows,
) -> Result<Option<MismatchFit>> {
    let runs = &design.alpha_mismatch_run;
    if runs.is_empty() {
        return Ok(None);
    }
    let mut fitted = Vec::new();
    for run in runs {
        let sizing = at_output(
            tables,
            design,
            passives,
            common,
            rows.clone(),
            &run.output(&design.ccii_in),
        )?;
        let typical = sizing.corner("tt")?.clone();
        let budget = budget::mismatch(tables, &sizing, &typical)?;
        fitted.push((run.clone(), budget.copy_in, budget.total));
    }
    let marked: Vec<&(MismatchRun, f64, f64)> = fitted.iter().filter(|(run, _, _)| run.fit).collect();
    let [first, second] = marked.as_slice() else {
        return Err(Error::Design(format!(
            "the mismatch fit needs two alpha_mismatch_run entries with fit = true, not {}",
            marked.len()
        )));
    };
    let (others, scale) = fit_area_law((first.1, 3.0 * first.0.sigma), (second.1, 3.0 * second.0.sigma))?;
    Ok(Some(MismatchFit {
        others,
        scale,
        runs: fitted,
    }))
}

/// The Z offset budget at codes 001 and 111 against a z_offset run.
#[derive(Clone, Debug, PartialEq)]
pub struct OffsetComparison {
    pub run: OffsetRun,
    /// The budget's lines at codes 001 and 111.
    pub lines: [budget::OffsetLine; 2],
    /// Factors on the budget's terms of ccii_out and of ccii_in that the two
    /// codes give; None where the run does not resolve them.
    pub factors: Option<(f64, f64)>,
}

impl OffsetComparison {
    /// The code-independent terms of ccii_in in RSS, V.
    pub fn inner(line: &budget::OffsetLine) -> f64 {
        line.copy_in.hypot(line.x_offset_in)
    }

    /// The code-dependent terms of ccii_out and the common-mode loop in RSS, V.
    pub fn outer(line: &budget::OffsetLine) -> f64 {
        line.x_offset_out.hypot(line.quiescent_out).hypot(line.cmfb)
    }
}

/// The budget against each z_offset run of the design file.
pub(super) fn offset_comparisons(
    tables: &mut Tables,
    design: &Design,
    passives: &Passives,
    common: &Common,
    rows: &Rows,
) -> Result<Vec<OffsetComparison>> {
    let mut list = Vec::new();
    for run in &design.z_offset_run {
        let sizing = at_output(
            tables,
            design,
            passives,
            common,
            rows.clone(),
            &run.output(&design.ccii_in),
        )?;
        let lines = budget::z_offset(&sizing)?;
        let at = |code: u8| {
            lines
                .iter()
                .find(|l| l.code == code)
                .cloned()
                .ok_or_else(|| Error::Design(format!("the Z offset budget has no code {code:03b}")))
        };
        let lines = [at(1)?, at(7)?];
        let factors = offset_factors(
            (OffsetComparison::outer(&lines[0]), OffsetComparison::outer(&lines[1])),
            OffsetComparison::inner(&lines[0]),
            (3.0 * run.sigma_001, 3.0 * run.sigma_111),
        )?;
        list.push(OffsetComparison {
            run: run.clone(),
            lines,
            factors,
        });
    }
    Ok(list)
}

/// Factors a on the code-dependent terms and b on the code-independent
/// ones so that measured^2 = (a outer)^2 + (b inner)^2 at both codes; None
/// where the figures give a negative square, which noise in the samples
/// can do.
pub fn offset_factors(outer: (f64, f64), inner: f64, measured: (f64, f64)) -> Result<Option<(f64, f64)>> {
    for value in [outer.0, outer.1, inner, measured.0, measured.1] {
        if !(value.is_finite() && value > 0.0) {
            return Err(Error::Design(format!(
                "the Z offset comparison needs positive figures, not {value}"
            )));
        }
    }
    if (outer.0 / outer.1 - 1.0).abs() < 0.05 {
        return Err(Error::Design(
            "the Z offset terms of ccii_out are the same at both codes, so they fit no factor".into(),
        ));
    }
    let outer_squared = (measured.0.powi(2) - measured.1.powi(2)) / (outer.0.powi(2) - outer.1.powi(2));
    let inner_squared = (measured.1.powi(2) - outer_squared * outer.1.powi(2)) / inner.powi(2);
    if outer_squared > 0.0 && inner_squared > 0.0 {
        Ok(Some((outer_squared.sqrt(), inner_squared.sqrt())))
    } else {
        Ok(None)
    }
}

/// `others` and `scale` from (copy line, measured) at two sizings.
pub fn fit_area_law(first: (f64, f64), second: (f64, f64)) -> Result<(f64, f64)> {
    let ((copy_1, measured_1), (copy_2, measured_2)) = (first, second);
    for value in [copy_1, measured_1, copy_2, measured_2] {
        if !(value.is_finite() && value > 0.0) {
            return Err(Error::Design(format!(
                "the mismatch fit needs positive figures, not {value}"
            )));
        }
    }
    if (copy_1 / copy_2 - 1.0).abs() < 0.05 {
        return Err(Error::Design(format!(
            "the two mismatch runs have copy lines within 5% ({copy_1:.3e} and {copy_2:.3e}), so they fit no slope"
        )));
    }
    let scale_squared = (measured_1.powi(2) - measured_2.powi(2)) / (copy_1.powi(2) - copy_2.powi(2));
    if !(scale_squared > 0.0) {
        return Err(Error::Design(format!(
            "the mismatch runs do not follow the area law: the copy lines {copy_1:.3e} and {copy_2:.3e} measured \
             {measured_1:.3e} and {measured_2:.3e}"
        )));
    }
    let others_squared = measured_1.powi(2) - scale_squared * copy_1.powi(2);
    if others_squared < 0.0 {
        return Err(Error::Design(format!(
            "the mismatch fit leaves a negative part for the other terms ({others_squared:.3e})"
        )));
    }
    Ok((others_squared.sqrt(), scale_squared.sqrt()))
}

// CANDIDATES
/// What the sizer's models give for one output sizing of ccii_in.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    /// Cc of ccii_in, F.
    pub compensation: f64,
    /// Worst follower -3 dB frequency over the corners, Hz, and its corner.
    pub bandwidth: (f64, String),
    /// Worst follower peaking, dB, and its corner.
    pub peaking: (f64, String),
    /// Worst systematic alpha error at code 111, and its corner.
    pub alpha_error: (f64, String),
    /// The row's figure, worst over the corners: the systematic alpha error
    /// at code 111 plus the fitted three sigma, and its corner.
    pub alpha_mismatch: (f64, String),
    /// Three sigma of the Z offset terms of ccii_in, V; the same at every code.
    pub z_offset: f64,
    /// Current from vdd and ibias at tt, A.
    pub current: f64,
}

impl Figures {
    /// The least margin of the two alpha figures against half their bounds.
    pub fn alpha_margin(&self, rows: &Rows) -> f64 {
        (ALPHA_SHARE * rows.alpha_error - self.alpha_error.0)
            .min(ALPHA_SHARE * rows.alpha_mismatch - self.alpha_mismatch.0)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Candidate {
    pub output: OutputPoint,
    /// The figures, or why the point could not be sized.
    pub figures: std::result::Result<Figures, String>,
    /// Aims and halves that the point misses.
    pub misses: Vec<String>,
    /// Binding rows that the point misses in the models.
    pub binding: Vec<String>,
}

impl Candidate {
    pub fn meets_every_aim(&self) -> bool {
        self.figures.is_ok() && self.misses.is_empty() && self.binding.is_empty()
    }

    pub fn meets_binding_rows(&self) -> bool {
        self.figures.is_ok() && self.binding.is_empty()
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Search {
    pub candidates: Vec<Candidate>,
    pub chosen: usize,
    /// Whether the chosen point meets the follower aim, both alpha halves and
    /// the Z offset hold.
    pub meets_every_aim: bool,
    /// The follower aim, Hz, and the largest peaking, dB.
    pub aim: (f64, f64),
    /// The Z offset hold of ccii_in, V.
    pub z_offset_hold: f64,
}

fn worst<'a>(lines: impl Iterator<Item = (f64, &'a str)>, least: bool) -> Option<(f64, String)> {
    lines
        .fold(None, |best: Option<(f64, &str)>, (value, corner)| match best {
            Some((kept, _)) if (least && kept <= value) || (!least && kept >= value) => best,
            _ => Some((value, corner)),
        })
        .map(|(value, corner)| (value, corner.to_string()))
}

/// The sizer's figures for a sized block, with the fitted mismatch line.
pub fn figures(tables: &mut Tables, sizing: &Sizing, fit: &MismatchFit) -> Result<Figures> {
    let follower = budget::follower(tables, sizing)?;
    let bandwidth = worst(follower.iter().map(|l| (l.response.bandwidth, l.corner.as_str())), true);
    let peaking = worst(
        follower.iter().map(|l| (l.response.peaking_db, l.corner.as_str())),
        false,
    );
    let alpha = budget::alpha(tables, sizing)?;
    let alpha_error = worst(alpha.iter().map(|l| (l.total, l.corner.as_str())), false);
    let mut mismatch = Vec::new();
    for line in &alpha {
        let corner = sizing.corner(&line.corner)?.clone();
        let budget = budget::mismatch(tables, sizing, &corner)?;
        mismatch.push((line.total + fit.line(budget.copy_in), line.corner.clone()));
    }
    let alpha_mismatch = worst(mismatch.iter().map(|(value, corner)| (*value, corner.as_str())), false);
    let offset = budget::z_offset(sizing)?;
    let z_offset = offset
        .iter()
        .map(|l| l.copy_in.hypot(l.x_offset_in))
        .fold(0.0, f64::max);
    let current = budget::current(sizing)
        .into_iter()
        .find(|(part, _)| part == "total")
        .map(|(_, value)| value)
        .ok_or_else(|| Error::Design("the current budget has no total".into()))?;
    let (Some(bandwidth), Some(peaking), Some(alpha_error), Some(alpha_mismatch)) =
        (bandwidth, peaking, alpha_error, alpha_mismatch)
    else {
        return Err(Error::Design("the sizing has no corner".into()));
    };
    Ok(Figures {
        compensation: sizing.ccii_in.compensation,
        bandwidth,
        peaking,
        alpha_error,
        alpha_mismatch,
        z_offset,
        current,
    })
}

/// The aims and bounds that a point misses, as (misses, binding).
pub fn judge(figures: &Figures, rows: &Rows, aim: (f64, f64), z_offset_hold: f64) -> (Vec<String>, Vec<String>) {
    let mut misses = Vec::new();
    let mut binding = Vec::new();
    let (bandwidth, corner) = &figures.bandwidth;
    if *bandwidth < aim.0 {
        binding.push(format!(
            "follower {:.1} MHz at {corner}, below the {} MHz aim",
            bandwidth * 1e-6,
            aim.0 * 1e-6
        ));
    }
    let (peaking, corner) = &figures.peaking;
    if *peaking > aim.1 {
        binding.push(format!("peaking {peaking:.2} dB at {corner}, above {} dB", aim.1));
    }
    let (error, corner) = &figures.alpha_error;
    if *error > rows.alpha_error {
        binding.push(format!(
            "alpha error {error:.4} at {corner}, above the row's {}",
            rows.alpha_error
        ));
    } else if *error > ALPHA_SHARE * rows.alpha_error {
        misses.push(format!(
            "alpha error {error:.4} at {corner}, above half the row ({})",
            ALPHA_SHARE * rows.alpha_error
        ));
    }
    let (mismatch, corner) = &figures.alpha_mismatch;
    if *mismatch > rows.alpha_mismatch {
        binding.push(format!(
            "alpha mismatch {mismatch:.4} at {corner}, above the row's {}",
            rows.alpha_mismatch
        ));
    } else if *mismatch > ALPHA_SHARE * rows.alpha_mismatch {
        misses.push(format!(
            "alpha mismatch {mismatch:.4} at {corner}, above half the row ({})",
            ALPHA_SHARE * rows.alpha_mismatch
        ));
    }
    if figures.z_offset > z_offset_hold {
        misses.push(format!(
            "Z offset of ccii_in {:.1} mV, above the hold of {:.1} mV",
            figures.z_offset * 1e3,
            z_offset_hold * 1e3
        ));
    }
    if figures.current > rows.iq {
        binding.push(format!(
            "current {:.0} uA, above the row's {:.0} uA",
            figures.current * 1e6,
            rows.iq * 1e6
        ));
    }
    (misses, binding)
}

/// The candidate to take: the most alpha margin among those that meet every
/// aim, else among those that meet the binding rows; the first of equals.
pub fn choose(candidates: &[Candidate], rows: &Rows) -> Option<(usize, bool)> {
    let best = |keep: &dyn Fn(&Candidate) -> bool| {
        candidates
            .iter()
            .enumerate()
            .filter(|(_, c)| keep(c))
            .filter_map(|(index, c)| c.figures.as_ref().ok().map(|f| (index, f.alpha_margin(rows))))
            .fold(None, |best: Option<(usize, f64)>, (index, margin)| match best {
                Some((_, kept)) if kept >= margin => best,
                _ => Some((index, margin)),
            })
            .map(|(index, _)| index)
    };
    if let Some(index) = best(&Candidate::meets_every_aim) {
        return Some((index, true));
    }
    best(&Candidate::meets_binding_rows).map(|index| (index, false))
}

/// Sizes the block at every candidate output sizing of ccii_in and keeps
/// the chosen one.
pub(super) fn run(
    tables: &mut Tables,
    design: &Design,
    passives: &Passives,
    common: &Common,
    rows: Rows,
    fit: Option<&MismatchFit>,
) -> Result<Sizing> {
    let fit = fit.ok_or_else(|| {
        Error::Design("the search of ccii_in needs two alpha_mismatch_run entries to fit its mismatch line".into())
    })?;
    let search = design
        .ccii_in
        .search
        .as_ref()
        .ok_or_else(|| Error::Design("ccii_in has no search".into()))?;
    let aim = (design.block.bandwidth, design.block.peaking);

    // CANDIDATES
    let mut candidates = Vec::new();
    let mut sizings = Vec::new();
    for output in design.ccii_in.outputs() {
        let sized = at_output(tables, design, passives, common, rows.clone(), &output)
            .and_then(|sizing| Ok((figures(tables, &sizing, fit)?, sizing)));
        match sized {
            Ok((figures, sizing)) => {
                let (misses, binding) = judge(&figures, &rows, aim, search.z_offset);
                candidates.push(Candidate {
                    output,
                    figures: Ok(figures),
                    misses,
                    binding,
                });
                sizings.push(Some(sizing));
            }
            Err(error) => {
                candidates.push(Candidate {
                    output,
                    figures: Err(error.to_string()),
                    misses: Vec::new(),
                    binding: Vec::new(),
                });
                sizings.push(None);
            }
        }
    }
    let Some((chosen, meets_every_aim)) = choose(&candidates, &rows) else {
        let reasons: Vec<String> = candidates
            .iter()
            .map(|c| {
                let why = match &c.figures {
                    Err(error) => error.clone(),
                    Ok(_) => c.binding.join("; "),
                };
                format!(
                    "sink {} um, source {} um, {:.0} uA: {why}",
                    c.output.sink.l,
                    c.output.source.l,
                    c.output.quiescent * 1e6
                )
            })
            .collect();
        return Err(Error::Design(format!(
            "no output sizing of ccii_in meets the binding rows in the models:\n{}",
            reasons.join("\n")
        )));
    };
    let mut sizing = sizings[chosen]
        .take()
        .ok_or_else(|| Error::Design("the chosen candidate has no sizing".into()))?;
    sizing.search = Some(Search {
        candidates,
        chosen,
        meets_every_aim,
        aim,
        z_offset_hold: search.z_offset,
    });
    Ok(sizing)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::Role;

    fn rows() -> Rows {
        Rows {
            follower_bw: 40e6,
            alpha_error: 0.03,
            alpha_mismatch: 0.03,
            iq: 600e-6,
            z_offset: 0.015,
            hd3: -45.0,
            area: 40000.0,
        }
    }

    fn figures(bandwidth: f64, alpha_error: f64, alpha_mismatch: f64) -> Figures {
        Figures {
            compensation: 1e-12,
            bandwidth: (bandwidth, "ss_hot".into()),
            peaking: (1.0, "ff_cold".into()),
            alpha_error: (alpha_error, "ss_hot".into()),
            alpha_mismatch: (alpha_mismatch, "sf_cold".into()),
            z_offset: 0.005,
            current: 500e-6,
        }
    }

    fn candidate(sink_l: f64, figures: Figures) -> Candidate {
        let (misses, binding) = judge(&figures, &rows(), (48e6, 2.0), 0.0106);
        Candidate {
            output: OutputPoint {
                sink: Role { gm_id: 11.0, l: sink_l },
                source: Role { gm_id: 8.0, l: 2.0 },
                quiescent: 39e-6,
            },
            figures: Ok(figures),
            misses,
            binding,
        }
    }

    #[test]
    fn area_law_fit_gives_back_its_terms() {
        // others 0.005 and a copy term of 0.006 at twice the sizer's 0.003
        let measured = |copy: f64| (0.005f64.powi(2) + (2.0 * copy).powi(2)).sqrt();
        let (others, scale) = fit_area_law((0.003, measured(0.003)), (0.009, measured(0.009))).unwrap();
        assert!(
            (others - 0.005).abs() < 1e-12 && (scale - 2.0).abs() < 1e-12,
            "{others} {scale}"
        );
        let swapped = fit_area_law((0.009, measured(0.009)), (0.003, measured(0.003))).unwrap();
        assert!((swapped.0 - others).abs() < 1e-12 && (swapped.1 - scale).abs() < 1e-12);
    }

    #[test]
    fn area_law_fit_refuses_what_it_cannot_fit() {
        // a larger copy line that measured less
        assert!(fit_area_law((0.003, 0.010), (0.009, 0.008)).is_err());
        // the same sizing twice
        assert!(fit_area_law((0.003, 0.010), (0.003, 0.011)).is_err());
        // the copy alone explains more than the first run measured
        assert!(fit_area_law((0.001, 0.002), (0.010, 0.030)).is_err());
        assert!(fit_area_law((f64::NAN, 0.010), (0.009, 0.020)).is_err());
        assert!(fit_area_law((0.003, 0.0), (0.009, 0.020)).is_err());
    }

    #[test]
    fn offset_factors_give_back_their_terms() {
        // ccii_out terms at 0.7 of 150 and 20 mV, ccii_in at 0.8 of 12 mV
        let measured = |outer: f64| ((0.7 * outer).powi(2) + (0.8f64 * 12.0).powi(2)).sqrt();
        let (a, b) = offset_factors((150.0, 20.0), 12.0, (measured(150.0), measured(20.0)))
            .unwrap()
            .unwrap();
        assert!((a - 0.7).abs() < 1e-9 && (b - 0.8).abs() < 1e-9, "{a} {b}");
        // the codes in the other order give the same
        let (c, d) = offset_factors((20.0, 150.0), 12.0, (measured(20.0), measured(150.0)))
            .unwrap()
            .unwrap();
        assert!((c - a).abs() < 1e-9 && (d - b).abs() < 1e-9);
    }

    #[test]
    fn offset_factors_refuse_what_they_cannot_fit() {
        // code 111 measured more than the ccii_out share of code 001 allows
        assert_eq!(offset_factors((150.0, 20.0), 12.0, (100.0, 100.0)).unwrap(), None);
        assert!(offset_factors((20.0, 20.0), 12.0, (100.0, 18.0)).is_err());
        assert!(offset_factors((150.0, 20.0), 0.0, (100.0, 18.0)).is_err());
        assert!(offset_factors((150.0, f64::NAN), 12.0, (100.0, 18.0)).is_err());
    }

    #[test]
    fn judge_holds_each_bound_just_past_it() {
        let (misses, binding) = judge(&figures(48.1e6, 0.0149, 0.0149), &rows(), (48e6, 2.0), 0.0106);
        assert!(misses.is_empty() && binding.is_empty(), "{misses:?} {binding:?}");
        let (_, binding) = judge(&figures(47.9e6, 0.0149, 0.0149), &rows(), (48e6, 2.0), 0.0106);
        assert!(binding[0].contains("follower 47.9 MHz at ss_hot"), "{binding:?}");
        let (misses, binding) = judge(&figures(48.1e6, 0.0151, 0.0149), &rows(), (48e6, 2.0), 0.0106);
        assert!(
            binding.is_empty() && misses[0].contains("alpha error 0.0151"),
            "{misses:?}"
        );
        let (misses, _) = judge(&figures(48.1e6, 0.0149, 0.0151), &rows(), (48e6, 2.0), 0.0106);
        assert!(misses[0].contains("alpha mismatch 0.0151 at sf_cold"), "{misses:?}");
        let (_, binding) = judge(&figures(48.1e6, 0.0301, 0.0149), &rows(), (48e6, 2.0), 0.0106);
        assert!(binding[0].contains("above the row's 0.03"), "{binding:?}");
        let (_, binding) = judge(&figures(48.1e6, 0.0149, 0.0301), &rows(), (48e6, 2.0), 0.0106);
        assert!(binding[0].contains("alpha mismatch 0.0301"), "{binding:?}");
        let mut hot = figures(48.1e6, 0.0149, 0.0149);
        hot.z_offset = 0.0107;
        hot.current = 601e-6;
        hot.peaking = (2.01, "ff_cold".into());
        let (misses, binding) = judge(&hot, &rows(), (48e6, 2.0), 0.0106);
        assert!(misses[0].contains("Z offset of ccii_in 10.7 mV"), "{misses:?}");
        assert!(binding.iter().any(|b| b.contains("current 601 uA")), "{binding:?}");
        assert!(binding.iter().any(|b| b.contains("peaking 2.01 dB")), "{binding:?}");
    }

    #[test]
    fn choice_takes_the_most_alpha_margin_in_either_order() {
        let narrow = candidate(1.0, figures(50e6, 0.014, 0.012));
        let wide = candidate(2.0, figures(49e6, 0.010, 0.011));
        let list = [narrow.clone(), wide.clone()];
        assert_eq!(choose(&list, &rows()), Some((1, true)));
        let list = [wide, narrow];
        assert_eq!(choose(&list, &rows()), Some((0, true)));
    }

    #[test]
    fn choice_falls_back_to_the_binding_rows() {
        // neither meets the halves; the one with more alpha margin is taken
        let first = candidate(1.0, figures(50e6, 0.019, 0.012));
        let second = candidate(2.0, figures(49e6, 0.017, 0.013));
        assert_eq!(choose(&[first.clone(), second.clone()], &rows()), Some((1, false)));
        assert_eq!(choose(&[second, first], &rows()), Some((0, false)));
        // a point below the aim is never taken, however much margin it has
        let slow = candidate(4.0, figures(30e6, 0.005, 0.005));
        assert_eq!(choose(&[slow.clone()], &rows()), None);
        let failed = Candidate {
            figures: Err("no Cc".into()),
            ..slow
        };
        assert_eq!(choose(&[failed], &rows()), None);
    }
}
