use std::fs;
use std::path::{Path, PathBuf};

use super::budget::{self, AlphaLine, FollowerLine, LadderLine, MismatchBudget, OffsetLine};
use super::{Held, Prediction, Sizing};
use crate::device::{Device, ResHighPo, ResXhighPo};
use crate::error::{Error, Result};
use crate::gmid::passives::{Passives, Resistor};
use crate::gmid::Tables;
use crate::limits::{Corner, Limits};
use crate::window::{self, Window};

pub const REPORT: &str = "dpccii_sizing.md";

/// X impedance of ccii_out at 1 MHz, at most this share of this many R_u (finding A3).
const X_IMPEDANCE_SHARE: f64 = 0.02;
const X_IMPEDANCE_UNITS: f64 = 2.2;
const CELLS: [&str; 6] = ["ccii_in", "ccii_out", "bias", "cmfb", "inverter", "cdn"];

// FORMATTING
/// Three significant digits in plain notation.
fn significant(value: f64) -> String {
    if !value.is_finite() {
        return "-".into();
    }
    if value == 0.0 {
        return "0".into();
    }
    let decimals = |v: f64| (2 - v.abs().log10().floor() as i32).clamp(0, 9) as usize;

    // Rounding may carry into the next decade, as 0.99995 to 1.000.
    let rounded: f64 = fixed(value, decimals(value)).parse().unwrap_or(value);
    fixed(value, decimals(rounded))
}

/// Up to three significant digits, without trailing zeros, for figures in prose.
fn plain(value: f64) -> String {
    let text = significant(value);
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

/// A fixed number of decimals, with no negative zero.
fn fixed(value: f64, decimals: usize) -> String {
    let text = format!("{value:.decimals$}");
    if text.starts_with('-') && text[1..].chars().all(|c| c == '0' || c == '.') {
        text[1..].to_string()
    } else {
        text
    }
}

/// A drawn size in um, to the nanometre and without trailing zeros.
fn drawn(value: f64) -> String {
    let text = format!("{value:.3}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn ohms(value: f64) -> String {
    if value >= 0.9995e6 {
        format!("{} MOhm", significant(value * 1e-6))
    } else if value >= 0.9995e3 {
        format!("{} kOhm", significant(value * 1e-3))
    } else {
        format!("{} Ohm", significant(value))
    }
}

fn farads(value: f64) -> String {
    if value >= 0.9995e-12 {
        format!("{} pF", significant(value * 1e12))
    } else {
        format!("{} fF", significant(value * 1e15))
    }
}

/// Names joined as a sentence lists them.
fn listing(names: &[String]) -> String {
    match names {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

fn yes(holds: bool) -> String {
    if holds { "yes" } else { "no" }.into()
}

fn kit_name(device: &Device) -> String {
    device.model().trim_start_matches("sky130_fd_pr__").to_string()
}

struct Note(String);

impl Note {
    fn heading(&mut self, title: &str) {
        self.0 += &format!("## {title}\n\n");
    }

    fn subheading(&mut self, title: &str) {
        self.0 += &format!("### {title}\n\n");
    }

    fn paragraph(&mut self, text: &str) {
        self.0 += text;
        self.0 += "\n\n";
    }

    fn table(&mut self, header: &[&str], rows: &[Vec<String>]) {
        self.0 += &format!("| {} |\n|{}\n", header.join(" | "), "---|".repeat(header.len()));
        for row in rows {
            self.0 += &format!("| {} |\n", row.join(" | "));
        }
        self.0 += "\n";
    }
}

// DEVICES
/// The predictions of one cell, with the `_n` half left out where its `_p` twin is listed.
fn listed<'a>(sizing: &'a Sizing, cell: &str) -> Vec<&'a Prediction> {
    let all: Vec<&Prediction> = sizing.predictions.iter().filter(|p| p.cell == cell).collect();
    all.iter()
        .copied()
        .filter(|p| match p.instance.strip_suffix("_n") {
            Some(stem) => !all.iter().any(|q| q.instance == format!("{stem}_p")),
            None => true,
        })
        .collect()
}

fn mos_columns(prediction: &Prediction) -> Vec<String> {
    let mut row = vec![prediction.instance.clone(), kit_name(&prediction.device)];
    match prediction.device.mos() {
        Some(mos) => row.extend([
            drawn(mos.w),
            drawn(mos.l),
            mos.fingers.to_string(),
            mos.multiplier.to_string(),
        ]),
        None => row.extend(vec!["-".to_string(); 4]),
    }
    row
}

/// W, L and value at tt of a resistor or capacitor.
/// Drawn W and L of one segment, and the value of all `segments` in series.
fn passive(passives: &Passives, typical: &Corner, device: &Device, segments: u32) -> Result<(f64, f64, String)> {
    let corner = super::passive_corner(typical)?;
    let series = segments as f64;
    Ok(match device {
        Device::ResHighPo(ResHighPo(r)) => (
            r.w,
            r.l,
            ohms(series * passives.resistance(Resistor::HighPo, corner, typical.temp, r.w, r.l)?),
        ),
        Device::ResXhighPo(ResXhighPo(r)) => (
            r.w,
            r.l,
            ohms(series * passives.resistance(Resistor::XhighPo, corner, typical.temp, r.w, r.l)?),
        ),
        Device::CapMimM3(c) => (c.w, c.l, farads(passives.capacitance(corner, typical.temp, c.w, c.l)?)),
        other => return Err(Error::Design(format!("{} is not a passive", other.model()))),
    })
}

fn devices(note: &mut Note, passives: &Passives, sizing: &Sizing) -> Result<()> {
    note.heading("Devices");
    note.paragraph(
        "Each table gives the drawn size of every MOS of one cell and its operating point at tt as the sizer \
         predicts it. W is the total over all fingers. The CCIIs and the cmfb cell hold two matched halves, so \
         we list the `_p` instance of each pair and the `_n` half is the same.",
    );
    let unit_tt = sizing.unit_resistance("tt")?;
    for cell in CELLS {
        note.subheading(cell);
        let list = listed(sizing, cell);
        if list.iter().all(|p| p.held == Held::Current) {
            let rows: Vec<Vec<String>> = list
                .iter()
                .map(|p| {
                    let mut row = mos_columns(p);
                    row.extend([
                        significant(p.id * 1e6),
                        significant(p.gm * 1e6),
                        fixed(p.gm_id, 1),
                        fixed(p.vdsat * 1e3, 0),
                    ]);
                    row
                })
                .collect();
            note.table(
                &[
                    "Instance",
                    "Device",
                    "W (um)",
                    "L (um)",
                    "Fingers",
                    "Multiplier",
                    "ID (uA)",
                    "gm (uS)",
                    "gm/ID (1/V)",
                    "Vdsat (mV)",
                ],
                &rows,
            );
            continue;
        }
        if list.iter().any(|p| p.held == Held::Ladder) {
            note.paragraph(&format!(
                "Every ladder device is one unit. The units carry almost no DC current, so the operating-point \
                 check holds them by their on-resistance against R_u(tt) of {}, not by gm and ID.",
                ohms(unit_tt)
            ));
        } else {
            note.paragraph("The code inverters are sized by W/L only and carry no predicted operating point.");
        }
        let rows: Vec<Vec<String>> = list.iter().map(|p| mos_columns(p)).collect();
        note.table(
            &["Instance", "Device", "W (um)", "L (um)", "Fingers", "Multiplier"],
            &rows,
        );
    }

    note.subheading("Passives");
    note.paragraph(
        "The resistors and capacitors take their lengths and sides from the passive tables at tt. Each CCII \
         half has its own coupling capacitor, bias resistor, Cc and nulling resistor, and each ladder its own rs. \
         rx holds two segments equal to rs.",
    );
    let typical = sizing.corner("tt")?;
    let mut parts: Vec<(String, String, Device, u32)> = vec![
        ("rx segment".into(), "dpccii".into(), Device::ResHighPo(sizing.segment), 1),
        ("rs".into(), "dpccii".into(), Device::ResHighPo(sizing.segment), 1),
    ];
    for ccii in [&sizing.ccii_in, &sizing.ccii_out] {
        let devices = &ccii.devices;
        for (part, device, segments) in [
            ("coupling", devices.coupling, 1),
            ("bias resistor", devices.bias_resistor, devices.bias_segments),
            ("Cc", devices.compensation, 1),
            ("nulling resistor", devices.nulling, 1),
        ] {
            parts.push((part.into(), ccii.name.clone(), device, segments));
        }
    }
    let mut rows = Vec::new();
    for (part, cell, device, segments) in &parts {
        let (w, l, value) = passive(passives, typical, device, *segments)?;
        rows.push(vec![
            part.clone(),
            cell.clone(),
            kit_name(device),
            drawn(w),
            drawn(l),
            segments.to_string(),
            value,
        ]);
    }
    note.table(
        &["Part", "Cell", "Device", "W (um)", "L (um)", "Segments", "Value at tt"],
        &rows,
    );
    Ok(())
}

// LADDER
fn ladder(note: &mut Note, sizing: &Sizing) -> Result<()> {
    let unit = sizing.ladder.unit.0;
    let unit_tt = sizing.unit_resistance("tt")?;
    let segment = sizing.segment.0;
    let rx_tt = sizing.rx_at("tt")?;
    note.heading("Ladder unit and rx");
    note.paragraph(&format!(
        "The ladder unit is an nfet_01v8 of W = {} um and L = {} um, which gives R_u(tt) = {}. Each half of rx \
         is one such unit at the X end, gate at vdd and bulk at vss, in series with a res_high_po segment of W = \
         {} um and L = {} um ({} at tt). Each rs is one segment of the same size, so that Z sees rs and the \
         ladder input, one unit at every code, as X sees its half of rx. rx is {} at tt.",
        drawn(unit.w),
        drawn(unit.l),
        ohms(unit_tt),
        drawn(segment.w),
        drawn(segment.l),
        ohms(sizing.segment_resistance),
        ohms(rx_tt)
    ));
    note.paragraph(
        "rx spreads with R_u and the poly. The table gives R_u, the factor of the segment against tt and rx at \
         each corner.",
    );
    let rows: Vec<Vec<String>> = sizing
        .corners
        .iter()
        .map(|corner| {
            let resistance = sizing.unit_resistance(&corner.name)?;
            let rx = sizing.rx_at(&corner.name)?;
            Ok(vec![
                corner.name.clone(),
                fixed(resistance, 0),
                fixed(resistance / unit_tt, 2),
                fixed(sizing.resistor_factor(&corner.name)?, 3),
                fixed(rx, 0),
                fixed(rx / rx_tt, 2),
            ])
        })
        .collect::<Result<_>>()?;
    note.table(
        &[
            "Corner",
            "R_u (Ohm)",
            "R_u / R_u(tt)",
            "Segment factor",
            "rx (Ohm)",
            "rx / rx(tt)",
        ],
        &rows,
    );
    Ok(())
}

// RX CHOICE
fn rx_choice(note: &mut Note, sizing: &Sizing) {
    let Some(choice) = &sizing.rx_choice else {
        return;
    };
    let design = &sizing.design;
    note.subheading("Choice of rx");
    let aim = sizing.rows.hd3 - design.block.hd3_margin;
    if choice.candidates.iter().all(|c| c.hd3.is_empty()) {
        note.paragraph(&format!(
            "The design file gives one rx, {}, and no hd3 runs, so no choice is made and hd3 is not predicted.",
            ohms(sizing.rx)
        ));
        return;
    }
    note.paragraph(&format!(
        "The sizer takes the least rx of the design file whose hd3 stays at or below {} dBc, {} dB inside the \
         row, at every corner, and for which a sizing of ccii_in meets the follower aim and the current row. A \
         smaller rx carries more signal current and refers less Z offset to Y. hd3 is predicted from the bench \
         run at each corner by 40 dB per decade of the peak X current, which rx at the corner sets. The table \
         gives each candidate up to the one taken, with the worst predicted hd3 and rx at its least and greatest.",
        plain(aim),
        plain(design.block.hd3_margin)
    ));
    let extreme = |list: &[(String, f64)], greatest: bool| {
        list.iter()
            .fold(None, |kept: Option<&(String, f64)>, item| match kept {
                Some(k) if (greatest && k.1 >= item.1) || (!greatest && k.1 <= item.1) => kept,
                _ => Some(item),
            })
            .map_or("-".to_string(), |(corner, value)| format!("{} ({corner})", fixed(*value, 0)))
    };
    let rows: Vec<Vec<String>> = choice
        .candidates
        .iter()
        .map(|c| {
            let worst = c
                .hd3
                .iter()
                .fold(None, |kept: Option<&(String, f64)>, item| match kept {
                    Some(k) if k.1 >= item.1 => kept,
                    _ => Some(item),
                })
                .map_or("-".to_string(), |(corner, value)| format!("{} ({corner})", fixed(*value, 1)));
            vec![
                plain(c.rx),
                worst,
                extreme(&c.spread, false),
                extreme(&c.spread, true),
                if c.outcome.is_empty() {
                    "taken".to_string()
                } else {
                    c.outcome.clone()
                },
            ]
        })
        .collect();
    note.table(
        &[
            "rx at tt (Ohm)",
            "Worst hd3 (dBc)",
            "Least rx (Ohm)",
            "Greatest rx (Ohm)",
            "Outcome",
        ],
        &rows,
    );
    if choice.runs.is_empty() {
        return;
    }
    note.paragraph(
        "The prediction is held against every hd3 run of the design file. A run marked fit gives the prediction \
         at its own rx back exactly.",
    );
    let rows: Vec<Vec<String>> = choice
        .runs
        .iter()
        .map(|(run, predicted)| {
            vec![
                run.corner.clone(),
                plain(run.rx),
                fixed(run.hd3, 2),
                fixed(*predicted, 2),
                fixed(predicted - run.hd3, 2),
                if run.fit { "fit" } else { "held" }.to_string(),
                run.run.clone(),
            ]
        })
        .collect();
    note.table(
        &[
            "Corner",
            "rx at tt (Ohm)",
            "Bench (dBc)",
            "Predicted (dBc)",
            "Predicted less bench (dB)",
            "Use",
            "Run",
        ],
        &rows,
    );
}

// WINDOW
fn common_mode(note: &mut Note, sizing: &Sizing, windows: &[Window]) {
    let design = &sizing.design;
    let vcm = design.signal.vcm;
    note.heading("Common-mode window");
    note.paragraph(&format!(
        "The common mode must keep the tail of the input pair and the output sinks saturated with the swing of \
         {} mV at both ends. The window runs from the sink's Vdsat plus the swing up to vdd less the tail's {} mV, \
         the pair's Vsg and the swing. We take it at the locked corners and at the corners of the operating range, \
         with vcm = {} mV.",
        fixed(design.signal.swing * 1e3, 0),
        fixed(design.input_pair.tail_vsd * 1e3, 0),
        fixed(vcm * 1e3, 0)
    ));
    let rows: Vec<Vec<String>> = windows
        .iter()
        .map(|w| {
            vec![
                w.corner.name.clone(),
                w.corner.process.clone(),
                fixed(w.corner.vdd, 2),
                w.corner.temp.to_string(),
                fixed(w.pair_vsg * 1e3, 0),
                fixed(w.sink_vdsat * 1e3, 0),
                fixed(w.low * 1e3, 0),
                fixed(w.high * 1e3, 0),
                fixed(w.margin_low(vcm) * 1e3, 1),
                fixed(w.margin_high(vcm) * 1e3, 1),
            ]
        })
        .collect();
    note.table(
        &[
            "Corner",
            "Process",
            "VDD (V)",
            "Temp (C)",
            "Pair Vsg (mV)",
            "Sink Vdsat (mV)",
            "Low (mV)",
            "High (mV)",
            "Lower margin (mV)",
            "Upper margin (mV)",
        ],
        &rows,
    );
    let mut text = String::new();
    if let Some((low, high)) = window::tightest(windows, vcm) {
        text += &format!(
            "The least lower margin is {} mV at {}, and the least upper margin is {} mV at {}.",
            fixed(low.margin_low(vcm) * 1e3, 1),
            low.corner.name,
            fixed(high.margin_high(vcm) * 1e3, 1),
            high.corner.name
        );
    }
    let outside: Vec<String> = windows
        .iter()
        .filter(|w| !w.holds(vcm))
        .map(|w| w.corner.name.clone())
        .collect();
    if outside.is_empty() {
        text += " vcm lies inside the window at every corner.";
    } else {
        text += &format!(" vcm lies outside the window at {}.", listing(&outside));
    }
    note.paragraph(text.trim_start());
}

// FOLLOWER
fn follower(
    note: &mut Note,
    tables: &mut Tables,
    passives: &Passives,
    sizing: &Sizing,
    lines: &[FollowerLine],
) -> Result<()> {
    let block = &sizing.design.block;
    let ccii = &sizing.ccii_in;
    note.heading("Follower of ccii_in");
    note.paragraph(&format!(
        "Each half of ccii_in follows Y at X into rx/2 and the bench's {} pF from X to vss. rx/2 is a ladder \
         unit and a segment at the corner, so the X load moves with R_u. The two-pole model gives these figures \
         at each corner with Cc = {} and a nulling resistor of {}, against the aim of {} MHz with at most {} dB \
         of peaking.",
        plain(super::X_LOAD * 1e12),
        farads(ccii.compensation),
        ohms(ccii.nulling),
        plain(block.bandwidth * 1e-6),
        plain(block.peaking)
    ));
    let rows: Vec<Vec<String>> = lines
        .iter()
        .map(|line| {
            let stage = &line.stage;
            vec![
                line.corner.clone(),
                significant(stage.gm1 * 1e6),
                significant(stage.gm_out * 1e6),
                fixed(stage.c1 * 1e12, 3),
                fixed(stage.c_x * 1e12, 3),
                fixed(1e-3 / stage.g_x, 2),
                fixed(line.response.bandwidth * 1e-6, 1),
                fixed(line.response.peaking_db, 2),
                significant(line.x_resistance),
            ]
        })
        .collect();
    note.table(
        &[
            "Corner",
            "gm1 (uS)",
            "gm_out (uS)",
            "C1 (pF)",
            "C_X (pF)",
            "R_X (kOhm)",
            "-3 dB (MHz)",
            "Peaking (dB)",
            "X resistance at 1 kHz (Ohm)",
        ],
        &rows,
    );

    let slow: Vec<String> = lines
        .iter()
        .filter(|l| l.response.bandwidth < block.bandwidth)
        .map(|l| format!("{} ({} MHz)", l.corner, fixed(l.response.bandwidth * 1e-6, 1)))
        .collect();
    let peaking: Vec<String> = lines
        .iter()
        .filter(|l| l.response.peaking_db > block.peaking)
        .map(|l| format!("{} ({} dB)", l.corner, fixed(l.response.peaking_db, 2)))
        .collect();
    let mut text = if slow.is_empty() {
        format!(
            "The follower reaches the {} MHz aim at every corner.",
            plain(block.bandwidth * 1e-6)
        )
    } else {
        format!(
            "The follower misses the {} MHz aim at {}.",
            plain(block.bandwidth * 1e-6),
            listing(&slow)
        )
    };
    if peaking.is_empty() {
        text += &format!(" The peaking stays within {} dB at every corner.", plain(block.peaking));
    } else {
        text += &format!(
            " The peaking exceeds {} dB at {}.",
            plain(block.peaking),
            listing(&peaking)
        );
    }
    note.paragraph(&text);

    // AMENDMENT A2 AT SS_HOT
    let corner = "ss_hot";
    let line = lines
        .iter()
        .find(|l| l.corner == corner)
        .ok_or_else(|| Error::Design(format!("no follower line at {corner}")))?;
    let pair_gm_id = line.stage.gm1 / ccii.pair.current;
    let tail = super::tail_for_bandwidth(tables, passives, sizing, corner, sizing.rows.follower_bw)?;
    let mut text = format!(
        "Finding A2 takes the first stage at {corner}. There the first-stage load C1 is {} pF, the pair runs \
         at gm/ID of {} with {} uA per device, and the follower reaches {} MHz with {} dB of peaking.",
        fixed(line.stage.c1 * 1e12, 3),
        fixed(pair_gm_id, 1),
        plain(ccii.pair.current * 1e6),
        fixed(line.response.bandwidth * 1e-6, 1),
        fixed(line.response.peaking_db, 2)
    );
    let row = plain(sizing.rows.follower_bw * 1e-6);
    let design_tail = plain(sizing.design.ccii_in.tail * 1e6);
    text += &match tail {
        Some(needed) => format!(
            " A {row} MHz follower at {corner} needs a tail of {} uA per half in the model, against the \
             {design_tail} uA of the design.",
            plain(needed * 1e6)
        ),
        None => format!(
            " No tail current in the sizer's search gives a {row} MHz follower at {corner} in the model. The \
             design runs {design_tail} uA per half."
        ),
    };
    note.paragraph(&text);
    Ok(())
}

// SEARCH
fn search(note: &mut Note, sizing: &Sizing) {
    let Some(search) = &sizing.search else {
        return;
    };
    let rows = &sizing.rows;
    let ccii = &sizing.ccii_in;
    note.heading("Output devices of ccii_in");
    note.paragraph(&format!(
        "The sinks and sources of ccii_in load its first-stage output, the sinks directly and the sources through \
         the coupling capacitor, so their lengths and current set the follower's speed. The sizer sizes the whole \
         block at every candidate below, each with the least Cc that holds its peaking and phase margin, and takes \
         the figures of its models at every corner. It aims at {} MHz with at most {} dB of peaking, and holds \
         half of each alpha bound ({} and {}), the code-independent Z offset terms of ccii_in at {} mV and the {} \
         uA of the iq row. The sinks run at gm/ID of {} and the sources at {}, at tt.",
        plain(search.aim.0 * 1e-6),
        plain(search.aim.1),
        plain(super::ALPHA_SHARE * rows.alpha_error),
        plain(super::ALPHA_SHARE * rows.alpha_mismatch),
        plain(search.z_offset_hold * 1e3),
        plain(rows.iq * 1e6),
        plain(ccii.output.sink.gm_id),
        plain(ccii.output.source.gm_id),
    ));
    let chosen = &search.candidates[search.chosen];
    let point = format!(
        "sinks at L = {} um, sources at L = {} um and {} uA, with Cc = {}",
        plain(ccii.output.sink.l),
        plain(ccii.output.source.l),
        plain(ccii.output.quiescent * 1e6),
        farads(ccii.compensation)
    );
    if search.meets_every_aim {
        note.paragraph(&format!(
            "The sizer took {point}. Of the candidates that meet every aim it has the most alpha margin."
        ));
    } else {
        note.paragraph(&format!(
            "No candidate meets the follower aim, both alpha halves and the Z offset hold together. The sizer took \
             {point}, which has the most alpha margin of the candidates that meet the binding rows in the models. \
             It misses {}.",
            listing(&chosen.misses)
        ));
    }
    let margin = chosen
        .figures
        .as_ref()
        .map(|f| f.alpha_margin(rows))
        .unwrap_or(f64::NAN);
    let table: Vec<Vec<String>> = search
        .candidates
        .iter()
        .enumerate()
        .map(|(index, candidate)| {
            let mut row = vec![
                plain(candidate.output.sink.l),
                plain(candidate.output.source.l),
                plain(candidate.output.quiescent * 1e6),
            ];
            match &candidate.figures {
                Err(error) => {
                    row.extend(std::iter::repeat_n(String::new(), 7));
                    row.push(format!("dropped: {error}"));
                }
                Ok(figures) => {
                    row.extend([
                        fixed(figures.compensation * 1e12, 2),
                        format!("{} ({})", fixed(figures.bandwidth.0 * 1e-6, 1), figures.bandwidth.1),
                        fixed(figures.peaking.0, 2),
                        format!("{} ({})", fixed(figures.alpha_error.0, 4), figures.alpha_error.1),
                        format!("{} at {}", fixed(figures.alpha_mismatch.0, 4), figures.alpha_mismatch.1),
                        fixed(figures.z_offset * 1e3, 1),
                        significant(figures.current * 1e6),
                    ]);
                    let outcome = if index == search.chosen {
                        "chosen".to_string()
                    } else {
                        let mut reasons = candidate.binding.clone();
                        reasons.extend(candidate.misses.iter().cloned());
                        if reasons.is_empty() || (!search.meets_every_aim && candidate.binding.is_empty()) {
                            reasons.push(format!(
                                "alpha margin {} against the chosen {}",
                                fixed(figures.alpha_margin(rows), 4),
                                fixed(margin, 4)
                            ));
                        }
                        format!("dropped: {}", reasons.join("; "))
                    };
                    row.push(outcome);
                }
            }
            row
        })
        .collect();
    note.table(
        &[
            "Sink L (um)",
            "Source L (um)",
            "Current (uA)",
            "Cc (pF)",
            "Follower, worst (MHz)",
            "Peaking, worst (dB)",
            "Alpha error, worst",
            "Alpha mismatch",
            "Z offset of ccii_in (mV)",
            "Current at tt (uA)",
            "Outcome",
        ],
        &table,
    );
}

// CCII_OUT
fn ccii_out(note: &mut Note, sizing: &Sizing, lines: &[LadderLine]) -> Result<()> {
    let ccii = &sizing.ccii_out;
    let mut codes: Vec<String> = Vec::new();
    for line in lines {
        if !codes.contains(&line.code) {
            codes.push(line.code.clone());
        }
    }
    let labels: Vec<String> = codes
        .iter()
        .map(|c| c.trim_start_matches("code ").to_string())
        .collect();
    let at = |corner: &str, code: &str| lines.iter().find(|l| l.corner == corner && l.code == code);

    note.heading("ccii_out at every code");
    note.paragraph(&format!(
        "The X of ccii_out holds the ladder's o1, whose resistance depends on the code and is open at 000. Its Cc \
         of {} with a nulling resistor of {} must hold the peaking within {} dB and the model's phase margin at {} \
         degrees at every load, and the X impedance at 1 MHz must stay below {}% of {} R_u at each corner \
         (finding A3). The loop bench measures the margin on the schematic.",
        farads(ccii.compensation),
        ohms(ccii.nulling),
        plain(sizing.design.block.peaking),
        plain(ccii.choice.phase_margin),
        plain(X_IMPEDANCE_SHARE * 100.0),
        plain(X_IMPEDANCE_UNITS)
    ));

    let grid = |cell: &dyn Fn(&LadderLine) -> String| -> Vec<Vec<String>> {
        sizing
            .corners
            .iter()
            .map(|corner| {
                let mut row = vec![corner.name.clone()];
                row.extend(codes.iter().map(|code| at(&corner.name, code).map_or("-".into(), cell)));
                row
            })
            .collect()
    };
    let mut header = vec!["Corner"];
    header.extend(labels.iter().map(String::as_str));

    note.subheading("X load (kOhm)");
    let rows = grid(&|l: &LadderLine| {
        if l.load.is_finite() {
            fixed(l.load * 1e-3, 2)
        } else {
            "open".into()
        }
    });
    note.table(&header, &rows);

    note.subheading("Peaking (dB)");
    note.table(&header, &grid(&|l: &LadderLine| fixed(l.response.peaking_db, 2)));

    note.subheading("Phase margin of the model (degrees)");
    note.table(
        &header,
        &grid(&|l: &LadderLine| l.phase_margin.map_or("no crossing".into(), |m| fixed(m, 1))),
    );

    note.subheading("X impedance at 1 MHz (Ohm)");
    let mut rows = grid(&|l: &LadderLine| significant(l.x_impedance));
    let mut failing = Vec::new();
    for (row, corner) in rows.iter_mut().zip(&sizing.corners) {
        let bound = X_IMPEDANCE_SHARE * X_IMPEDANCE_UNITS * sizing.unit_resistance(&corner.name)?;
        let above: Vec<String> = codes
            .iter()
            .zip(&labels)
            .filter(|(code, _)| at(&corner.name, code).is_some_and(|l| l.x_impedance >= bound))
            .map(|(_, label)| label.clone())
            .collect();
        row.push(significant(bound));
        row.push(if above.is_empty() {
            yes(true)
        } else if above.len() == codes.len() {
            "no, at every code".into()
        } else {
            format!("no, at {}", listing(&above))
        });
        if !above.is_empty() {
            failing.push(corner.name.clone());
        }
    }
    let mut header = header.clone();
    header.extend(["Limit (Ohm)", "Holds"]);
    note.table(&header, &rows);

    let peaked: Vec<String> = sizing
        .corners
        .iter()
        .filter(|c| {
            lines
                .iter()
                .any(|l| l.corner == c.name && l.response.peaking_db > sizing.design.block.peaking)
        })
        .map(|c| c.name.clone())
        .collect();
    let mut text = if failing.is_empty() {
        "The X impedance at 1 MHz stays below its limit at every corner and code.".to_string()
    } else {
        format!("The X impedance at 1 MHz exceeds its limit at {}.", listing(&failing))
    };
    if peaked.is_empty() {
        text += " The peaking stays within its limit at every corner and code.";
    } else {
        text += &format!(" The peaking exceeds its limit at {}.", listing(&peaked));
    }
    note.paragraph(&text);
    impedance_runs(note, sizing, lines)
}

fn impedance_runs(note: &mut Note, sizing: &Sizing, lines: &[LadderLine]) -> Result<()> {
    let runs = &sizing.design.x_impedance_run;
    if runs.is_empty() {
        return Ok(());
    }
    note.subheading("Against the x_impedance bench");
    note.paragraph(
        "The x_impedance bench drives a differential AC current into the X of ccii_out, with the ladders at the \
         code behind 0 V sources whose current it takes out, and Y at vcm. A figure of the model for an earlier \
         sizing of ccii_out is the one that the sizer gave for that sizing.",
    );
    let mut rows = Vec::new();
    for run in runs {
        let code = format!("code {:03b}", run.code);
        let model = match run.model {
            Some(model) => model,
            None => {
                lines
                    .iter()
                    .find(|l| l.corner == run.corner && l.code == code)
                    .ok_or_else(|| {
                        Error::Design(format!(
                            "x_impedance_run at {} {code} has no model line at the design file's sizing",
                            run.corner
                        ))
                    })?
                    .x_impedance
            }
        };
        rows.push(vec![
            run.ccii_out.clone(),
            run.corner.clone(),
            format!("{:03b}", run.code),
            significant(run.bench),
            significant(model),
            fixed(model / run.bench, 2),
            run.run.clone(),
        ]);
    }
    note.table(
        &[
            "ccii_out",
            "Corner",
            "Code",
            "Bench (Ohm)",
            "Model (Ohm)",
            "Model over bench",
            "Run",
        ],
        &rows,
    );
    Ok(())
}

// ALPHA
fn alpha(note: &mut Note, sizing: &Sizing, lines: &[AlphaLine], mismatch: &[(String, MismatchBudget)]) {
    let limit = super::ALPHA_SHARE * sizing.rows.alpha_error;
    let share = plain(limit);
    note.heading("Alpha budget");
    note.paragraph(&format!(
        "We plan for half of the bound of each alpha row, {share}, and leave the rest to layout parasitics. The \
         systematic lines are taken at code 111 with Y driven, at every corner. X and Z of ccii_in see the same \
         load at every corner, so the Z copy of ccii_in has no line of its own."
    ));
    let rows: Vec<Vec<String>> = lines
        .iter()
        .map(|line| {
            vec![
                line.corner.clone(),
                fixed(line.rx, 0),
                significant(line.x_out),
                significant(line.x_in),
                significant(line.total),
                yes(line.total <= limit),
            ]
        })
        .collect();
    let within = format!("Within {share}");
    note.table(
        &[
            "Corner",
            "rx (Ohm)",
            "ccii_out X resistance",
            "rx through ccii_in X",
            "Total",
            &within,
        ],
        &rows,
    );
    let over: Vec<String> = lines
        .iter()
        .filter(|l| l.total > limit)
        .map(|l| format!("{} ({})", l.corner, significant(l.total)))
        .collect();
    if over.is_empty() {
        note.paragraph(&format!("The systematic total stays within {share} at every corner."));
    } else {
        note.paragraph(&format!("The systematic total exceeds {share} at {}.", listing(&over)));
    }

    let limit = super::ALPHA_SHARE * sizing.rows.alpha_mismatch;
    let share = plain(limit);
    note.paragraph(
        "The mismatch lines are three sigma at code 111 at every corner, and add in RSS. The output devices copy \
         with their gm/ID at the corner, which rises at cold.",
    );
    let fit = sizing.mismatch_fit.as_ref();
    let systematic = |corner: &str| lines.iter().find(|l| l.corner == corner).map_or(0.0, |l| l.total);
    let rows: Vec<Vec<String>> = mismatch
        .iter()
        .map(|(corner, budget)| {
            let fitted = fit.map_or(budget.total, |f| f.line(budget.copy_in));
            let figure = systematic(corner) + fitted;
            vec![
                corner.clone(),
                significant(budget.ladder),
                significant(budget.copy_in),
                significant(budget.copy_out),
                significant(budget.total),
                fit.map_or("-".to_string(), |_| significant(fitted)),
                significant(figure),
                yes(figure <= limit),
            ]
        })
        .collect();
    let within = format!("Within {share}");
    note.table(
        &[
            "Corner",
            "Ladder units",
            "X-to-Z copy in ccii_in",
            "X-to-Z copy in ccii_out",
            "RSS",
            "Fitted, 3 sigma",
            "With the systematic error",
            &within,
        ],
        &rows,
    );
    alpha_runs(note, sizing, lines, mismatch);
    let typical_budget = mismatch.iter().find(|(c, _)| c == "tt").map(|(_, b)| b.clone());
    let typical = systematic("tt");
    let (Some(fit), Some(mismatch)) = (&sizing.mismatch_fit, typical_budget) else {
        let figure = typical + mismatch.iter().map(|(_, b)| b.total).fold(0.0, f64::max);
        note.paragraph(&format!(
            "With the systematic error of {} at tt, which the alpha_mismatch row also carries, the row's figure \
             comes to {}, {} {share}. The lines are not fitted to a bench, since the design file gives no \
             alpha_mc runs.",
            significant(typical),
            significant(figure),
            if figure <= limit { "within" } else { "above" }
        ));
        return;
    };
    note.paragraph(
        "The lines follow the area law, but their constants come from the kit's Vt mismatch alone. We fit them to \
         two alpha_mc runs on the schematic at two output sizings of ccii_in, and hold the fitted line against any \
         further run. Three sigma squared is taken as a fixed part for the ladder and ccii_out plus the copy line \
         of ccii_in squared times a factor.",
    );
    let rows: Vec<Vec<String>> = fit
        .runs
        .iter()
        .map(|(run, copy, total)| {
            vec![
                plain(run.sink_l),
                plain(run.source_l),
                plain(run.quiescent * 1e6),
                significant(*copy),
                significant(*total),
                significant(3.0 * run.sigma),
                significant(fit.line(*copy)),
                if run.fit { "fit" } else { "held" }.to_string(),
                run.run.clone(),
            ]
        })
        .collect();
    note.table(
        &[
            "Sink L (um)",
            "Source L (um)",
            "Current (uA)",
            "Copy line of ccii_in",
            "RSS of the lines",
            "Bench, 3 sigma",
            "Fitted, 3 sigma",
            "Use",
            "Run",
        ],
        &rows,
    );
    let fitted = fit.line(mismatch.copy_in);
    let figure = typical + fitted;
    note.paragraph(&format!(
        "The fit gives a fixed part of {} and a factor of {} on the copy line of ccii_in, so the copy term of this \
         sizing is {} against the line's {}. With the systematic error of {} at tt, which the \
         alpha_mismatch row also carries, the fitted row figure is {}, {} {share}.",
        significant(fit.others),
        significant(fit.scale),
        significant(fit.scale * mismatch.copy_in),
        significant(mismatch.copy_in),
        significant(typical),
        significant(figure),
        if figure <= limit { "within" } else { "above" }
    ));
}

/// The alpha lines against the benches at every corner.
fn alpha_runs(note: &mut Note, sizing: &Sizing, lines: &[AlphaLine], mismatch: &[(String, MismatchBudget)]) {
    let runs = &sizing.design.alpha_run;
    if runs.is_empty() {
        note.paragraph("The design file gives no alpha runs, so the lines are not held against a bench.");
        return;
    }
    note.paragraph(
        "The benches at code 111 and every corner hold both lines. The alpha bench gives the systematic error, \
         and alpha_mc over 40 samples gives three sigma and the row's figure, the mean plus or minus three sigma.",
    );
    let fit = sizing.mismatch_fit.as_ref();
    let rows: Vec<Vec<String>> = runs
        .iter()
        .map(|run| {
            let systematic = lines.iter().find(|l| l.corner == run.corner).map_or(f64::NAN, |l| l.total);
            let three = mismatch
                .iter()
                .find(|(corner, _)| *corner == run.corner)
                .map_or(f64::NAN, |(_, b)| fit.map_or(b.total, |f| f.line(b.copy_in)));
            let figure = run.mean.abs() + 3.0 * run.sigma;
            vec![
                run.corner.clone(),
                significant(systematic),
                significant(run.error),
                significant(three),
                significant(3.0 * run.sigma),
                fixed(three / (3.0 * run.sigma), 2),
                significant(figure),
                run.run.clone(),
            ]
        })
        .collect();
    note.table(
        &[
            "Corner",
            "Systematic, model",
            "Systematic, bench",
            "3 sigma, model",
            "3 sigma, bench",
            "Model over bench",
            "Row figure, bench",
            "Run",
        ],
        &rows,
    );
}

// Z OFFSET
fn z_offset(note: &mut Note, sizing: &Sizing, lines: &[OffsetLine]) {
    let bound = sizing.rows.z_offset;
    let row = plain(bound * 1e3);
    note.heading("Z offset budget");
    note.paragraph(&format!(
        "The differential Z offset is referred to Y, three sigma at tt, at codes 001 to 111. Its five terms add in \
         RSS against the {row} mV of the z_offset row."
    ));
    let millivolts = |value: f64| fixed(value * 1e3, 1);
    let rows: Vec<Vec<String>> = lines
        .iter()
        .map(|line| {
            vec![
                format!("{:03b}", line.code),
                millivolts(line.x_offset_out),
                millivolts(line.quiescent_out),
                millivolts(line.copy_in),
                millivolts(line.x_offset_in),
                millivolts(line.cmfb),
                millivolts(line.total),
                yes(line.total <= bound),
            ]
        })
        .collect();
    let within = format!("Within {row} mV");
    note.table(
        &[
            "Code",
            "X offset of ccii_out (mV)",
            "Quiescent copy of ccii_out (mV)",
            "Z copy of ccii_in (mV)",
            "X offset of ccii_in (mV)",
            "Common-mode loop (mV)",
            "RSS (mV)",
            &within,
        ],
        &rows,
    );
    let mut text = String::new();
    if let Some(worst) = lines.iter().max_by(|a, b| a.total.total_cmp(&b.total)) {
        text += &format!(
            "Code {:03b} is the worst, with {} mV (finding A1).",
            worst.code,
            millivolts(worst.total)
        );
    }
    let over: Vec<String> = lines
        .iter()
        .filter(|l| l.total > bound)
        .map(|l| format!("{:03b}", l.code))
        .collect();
    if over.is_empty() {
        text += &format!(" The RSS stays within {row} mV at every code.");
    } else {
        text += &format!(" The RSS exceeds {row} mV at code {}.", listing(&over));
    }
    note.paragraph(text.trim_start());
    offset_runs(note, sizing);
    offset_terms(note, sizing, lines);
}

fn offset_terms(note: &mut Note, sizing: &Sizing, lines: &[OffsetLine]) {
    let bound = sizing.rows.z_offset;
    let millivolts = |value: f64| fixed(value * 1e3, 1);
    let areas = budget::offset_areas(sizing);
    let capacitors = budget::capacitor_area(sizing);
    for run in &sizing.design.z_offset_terms_run {
        let Some(line) = lines.iter().find(|l| l.code == run.code) else {
            continue;
        };
        note.subheading(&format!("Terms against the bench at code {:03b}", run.code));
        note.paragraph(&format!(
            "The z_offset_terms bench splits vos_y of each sample into its terms by the drain currents of the \
             devices at X and Z ({}). Each figure is three sigma about the mean. The split of the X current of \
             ccii_out takes code/8 of the current of ccii_in as the ladder's share. The area is the gate area of \
             the devices that set the term. The area to meet the row alone is the area that would bring that term \
             by itself to {} mV, at the same currents and gm/ID.",
            run.run,
            millivolts(bound)
        ));
        let mut rows = Vec::new();
        let mut spread = 0.0;
        for (((name, bench), model), area) in run.terms().iter().zip(line.terms()).zip(areas) {
            spread += bench * area.sqrt();
            rows.push(vec![
                name.to_string(),
                millivolts(*bench),
                millivolts(model),
                fixed(model / bench, 2),
                significant(area),
                significant(area * (bench / bound).powi(2)),
            ]);
        }
        rows.push(vec![
            "All terms".into(),
            millivolts(run.total),
            millivolts(line.total),
            fixed(line.total / run.total, 2),
            significant(areas.iter().sum()),
            "-".into(),
        ]);
        note.table(
            &[
                "Term",
                "Bench (mV)",
                "Budget (mV)",
                "Budget over bench",
                "Area (um2)",
                "Area to meet the row alone (um2)",
            ],
            &rows,
        );
        let floor = run.copy_in.hypot(run.x_offset_in);
        note.paragraph(&format!(
            "Scaled together, the least gate area that brings the five terms to {} mV in RSS is {} um2. The MIM \
             capacitors take {} um2 more, against the {} um2 of the area row. The two terms of ccii_in do not \
             depend on the code, so they set a floor of {} mV at every code (T3), {}% of the row's {} mV.",
            millivolts(bound),
            significant(least_area(spread, bound)),
            significant(capacitors),
            significant(sizing.rows.area),
            millivolts(floor),
            fixed(100.0 * floor / bound, 0),
            millivolts(bound)
        ));
    }
}

/// Least total area whose terms, each falling as one over the square root
/// of its area, meet `bound` in RSS; `spread` sums each term times the
/// square root of its area. A Lagrange multiplier gives it in closed form.
fn least_area(spread: f64, bound: f64) -> f64 {
    (spread / bound).powi(2)
}

fn offset_runs(note: &mut Note, sizing: &Sizing) {
    if sizing.offset_runs.is_empty() {
        return;
    }
    note.subheading("Against the bench");
    note.paragraph(
        "The z_offset bench ran on the schematic at these output sizings of ccii_in. We set the budget at each \
         sizing against three times the sigma that the bench printed at codes 001 and 111.",
    );
    let millivolts = |value: f64| fixed(value * 1e3, 1);
    let mut rows = Vec::new();
    for comparison in &sizing.offset_runs {
        let run = &comparison.run;
        for (line, sigma) in comparison.lines.iter().zip([run.sigma_001, run.sigma_111]) {
            rows.push(vec![
                plain(run.sink_l),
                plain(run.source_l),
                plain(run.quiescent * 1e6),
                format!("{:03b}", line.code),
                millivolts(line.total),
                millivolts(3.0 * sigma),
                run.run.clone(),
            ]);
        }
    }
    note.table(
        &[
            "Sink L (um)",
            "Source L (um)",
            "Current (uA)",
            "Code",
            "Budget (mV)",
            "Bench, 3 sigma (mV)",
            "Run",
        ],
        &rows,
    );
    for comparison in &sizing.offset_runs {
        let run = &comparison.run;
        let inner = super::search::OffsetComparison::inner(&comparison.lines[0]);
        let at = format!(
            "At sinks of {} um, sources of {} um and {} uA",
            plain(run.sink_l),
            plain(run.source_l),
            plain(run.quiescent * 1e6)
        );
        note.paragraph(&match comparison.factors {
            Some((outer, factor)) => format!(
                "{at} the two codes put the terms of ccii_out and the common-mode loop at {} times the budget and those of ccii_in at {} \
                 times. The code-independent floor of ccii_in is then {} mV against the budget's {} mV.",
                fixed(outer, 2),
                fixed(factor, 2),
                millivolts(factor * inner),
                millivolts(inner)
            ),
            None => format!(
                "{at} the two codes do not resolve the terms of ccii_out from those of ccii_in, since their \
                 squares would differ in sign. The budget gives {} mV for ccii_in.",
                millivolts(inner)
            ),
        });
    }
}

// CURRENT
fn current(note: &mut Note, sizing: &Sizing, lines: &[(String, f64)]) {
    let bound = sizing.rows.iq;
    let row = plain(bound * 1e6);
    note.heading("Current budget");
    note.paragraph(&format!(
        "The current from vdd at tt, with ibias, is summed by part against the {row} uA of the iq row."
    ));
    let rows: Vec<Vec<String>> = lines
        .iter()
        .map(|(part, value)| vec![part.clone(), significant(value * 1e6)])
        .collect();
    note.table(&["Part", "Current (uA)"], &rows);
    if let Some((_, total)) = lines.iter().find(|(part, _)| part == "total") {
        if *total <= bound {
            note.paragraph(&format!(
                "The total of {} uA leaves {} uA of the {row} uA.",
                significant(total * 1e6),
                significant((bound - total) * 1e6)
            ));
        } else {
            note.paragraph(&format!(
                "The total of {} uA exceeds the {row} uA by {} uA.",
                significant(total * 1e6),
                significant((total - bound) * 1e6)
            ));
        }
    }
}

// REPORT
pub fn text(tables: &mut Tables, passives: &Passives, sizing: &Sizing, limits: &Limits, run: &str) -> Result<String> {
    let windows = window::windows(tables, &sizing.design, limits)?;
    let follower_lines = budget::follower(tables, sizing)?;
    let ladder_lines = budget::ladder_loads(tables, sizing)?;
    let alpha_lines = budget::alpha(tables, sizing)?;
    let mut mismatch = Vec::new();
    for corner in &sizing.corners {
        mismatch.push((corner.name.clone(), budget::mismatch(tables, sizing, corner)?));
    }
    let offset_lines = budget::z_offset(sizing)?;
    let current_lines = budget::current(sizing);

    let corners: Vec<String> = sizing.corners.iter().map(|c| c.name.clone()).collect();
    let mut note = Note("# DPCCII sizing\n\n".into());
    note.paragraph(&format!(
        "We sized the DPCCII block from the design file and the locked limits. Every MOS takes its current \
         density from the gm/ID tables at tt and 27 C, and the resistors and capacitors take their lengths and \
         sides from the passive tables. The models and budgets below are taken at the corners of our sign-off \
         configuration, the locked ones and our own, {}.",
        listing(&corners)
    ));
    devices(&mut note, passives, sizing)?;
    ladder(&mut note, sizing)?;
    rx_choice(&mut note, sizing);
    common_mode(&mut note, sizing, &windows);
    follower(&mut note, tables, passives, sizing, &follower_lines)?;
    search(&mut note, sizing);
    ccii_out(&mut note, sizing, &ladder_lines)?;
    alpha(&mut note, sizing, &alpha_lines, &mismatch);
    z_offset(&mut note, sizing, &offset_lines);
    current(&mut note, sizing, &current_lines);
    note.0 += &format!("This note was generated by `captune_sizer size` in the run of {run}.\n");
    Ok(note.0)
}

pub fn write(folder: &Path, text: &str) -> Result<Vec<PathBuf>> {
    fs::create_dir_all(folder).map_err(|e| Error::io(folder, e))?;
    let path = folder.join(REPORT);
    fs::write(&path, text).map_err(|e| Error::io(&path, e))?;
    Ok(vec![path])
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::Design;
    use crate::gmid;

    /// Two terms of 30 mV on 100 um2 and 10 mV on 400 um2 against 15 mV,
    /// against a scan of the split between them.
    #[test]
    fn least_area_matches_a_scan() {
        let terms: [(f64, f64); 2] = [(0.030, 100.0), (0.010, 400.0)];
        let bound: f64 = 0.015;
        let mut best = f64::INFINITY;
        for step in 1..10000 {
            // the first term's share of the bound's square
            let share = step as f64 / 10000.0;
            let first = terms[0].1 * terms[0].0.powi(2) / (share * bound * bound);
            let second = terms[1].1 * terms[1].0.powi(2) / ((1.0 - share) * bound * bound);
            best = best.min(first + second);
        }
        for order in [terms, [terms[1], terms[0]]] {
            let spread: f64 = order.iter().map(|(term, area)| term * f64::sqrt(*area)).sum();
            let least = least_area(spread, bound);
            assert!((least / best - 1.0).abs() < 1e-4, "{least} against {best}");
        }
        assert!((best - 1111.1).abs() < 0.1, "{best}");
    }

    #[test]
    fn significant_keeps_three_digits() {
        assert_eq!(significant(12.345), "12.3");
        assert_eq!(significant(0.0012345), "0.00123");
        assert_eq!(significant(-4.567), "-4.57");
        assert_eq!(significant(1234.6), "1235");
        assert_eq!(significant(0.0), "0");
        assert_eq!(significant(f64::INFINITY), "-");
    }

    #[test]
    fn fixed_drops_negative_zero() {
        assert_eq!(fixed(-0.0004, 2), "0.00");
        assert_eq!(fixed(-0.006, 2), "-0.01");
        assert_eq!(fixed(1.5, 1), "1.5");
    }

    #[test]
    fn units_follow_the_magnitude() {
        assert_eq!(ohms(8000.0), "8.00 kOhm");
        assert_eq!(ohms(2.5e6), "2.50 MOhm");
        assert_eq!(ohms(275.4), "275 Ohm");
        assert_eq!(farads(0.5e-12), "500 fF");
        assert_eq!(farads(1.2e-12), "1.20 pF");
        assert_eq!(farads(0.99995e-12), "1.00 pF");
        assert_eq!(plain(60.0), "60");
        assert_eq!(plain(2.2), "2.2");
        assert_eq!(plain(0.015), "0.015");
        assert_eq!(drawn(5.2), "5.2");
        assert_eq!(drawn(4.0), "4");
        assert_eq!(drawn(12.3456), "12.346");
    }

    #[test]
    fn listing_reads_as_a_sentence() {
        let names = |list: &[&str]| list.iter().map(|n| n.to_string()).collect::<Vec<_>>();
        assert_eq!(listing(&names(&["tt"])), "tt");
        assert_eq!(listing(&names(&["tt", "ss_hot"])), "tt and ss_hot");
        assert_eq!(listing(&names(&["a", "b", "c"])), "a, b and c");
    }

    #[test]
    fn write_creates_the_report() {
        let folder = std::env::temp_dir().join(format!("captune_report_{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        let paths = write(&folder.join("nested"), "# DPCCII sizing\n").unwrap();
        assert_eq!(paths, vec![folder.join("nested").join(REPORT)]);
        assert_eq!(fs::read_to_string(&paths[0]).unwrap(), "# DPCCII sizing\n");
        fs::remove_dir_all(&folder).unwrap();
    }

    /// Needs the tables under build/gmid and fails without them.
    #[test]
    fn text_names_every_section_corner_and_the_run() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let folder = root.join("build/gmid");
        let design = Design::load(&root.join("designs/dpccii.toml")).unwrap();
        let limits = Limits::load(&root.join("signoff/dpccii.toml")).unwrap();
        let passives = Passives::load(&gmid::passives::path(&folder)).unwrap();
        let mut tables = Tables::new(&folder);
        let sizing = crate::sizing::size(&design, &limits, &mut tables, &passives).unwrap();
        let text = text(&mut tables, &passives, &sizing, &limits, "test run 42").unwrap();

        assert!(text.starts_with("# DPCCII sizing\n"));
        for heading in [
            "## Devices",
            "## Ladder unit and rx",
            "## Common-mode window",
            "## Follower of ccii_in",
            "## Output devices of ccii_in",
            "## ccii_out at every code",
            "## Alpha budget",
            "## Z offset budget",
            "## Current budget",
        ] {
            assert!(text.contains(&format!("\n{heading}\n")), "{heading} missing");
        }
        for cell in CELLS {
            assert!(text.contains(&format!("\n### {cell}\n")), "{cell} missing");
        }
        for corner in &limits.corners {
            assert!(
                text.contains(&format!("| {} |", corner.name)),
                "{} missing",
                corner.name
            );
        }
        assert!(text.contains("### Against the bench"));
        let search = sizing.search.as_ref().unwrap();
        let outcomes = text
            .lines()
            .filter(|l| l.ends_with(" | chosen |") || l.contains("| dropped: "))
            .count();
        assert_eq!(outcomes, search.candidates.len());
        assert!(text.trim_end().ends_with("in the run of test run 42."));
        for bad in ["NaN", "| inf", "| -inf"] {
            assert!(!text.contains(bad), "{bad} in {text}");
        }
    }
}
