use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use captune_sizer::error::{Error, Result};
use captune_sizer::ngspice;

mod common;
use common::{corner, mutated, run_on_netlist, Change, Mutation, ROOT};

const TERMS: [&str; 5] = ["term_cmfb", "term_copy_out", "term_x_out", "term_copy_in", "term_x_in"];

/// Least change of vos_y that a planted imbalance must make, in volts
const LEAST_CHANGE: f64 = 100e-6;
/// Largest error of the matching term, against the change of vos_y
const MATCHING: f64 = 0.06;
/// Largest move of any other term, against the change of vos_y
const OTHERS: f64 = 0.05;
/// Largest residual, against the change of vos_y
const RESIDUAL: f64 = 1e-3;

/// What the terms bench prints, in volts referred to Y
#[derive(Debug)]
struct Split {
    vos_y: f64,
    terms: [f64; 5],
    residual: f64,
}

/// A planted imbalance: one device of one cell of the block at `factor` times its width
struct Plant<'a> {
    cell: &'a str,
    device: &'a str,
    factor: f64,
}

fn bench(name: &str) -> String {
    fs::read_to_string(Path::new(ROOT).join(format!("benches/{name}.sp"))).unwrap()
}

/// The block's schematic, which signoff simulates under --schematic
fn block() -> String {
    fs::read_to_string(Path::new(ROOT).join("netlist/dpccii.spice")).unwrap()
}

/// The netlist with one device of one cell at `factor` times its width. A
/// device that is not found once in the cell fails the test.
fn widened(netlist: &str, plant: &Plant) -> String {
    let instance = format!("x{}", plant.device);
    let mutation = Mutation {
        cell: plant.cell,
        instance: &instance,
        change: Change::Scaled("W", plant.factor),
    };
    mutated(netlist, &mutation).unwrap()
}

/// Runs a bench deck at tt without mismatch on a netlist, as signoff runs it.
fn run(run: &str, name: &str, deck: &str, netlist: &str, code: u32) -> Result<String> {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("z_offset_terms")
        .join(run);
    run_on_netlist(&folder, name, deck, netlist, &corner("tt")?, code, 0)
}

fn once(values: &BTreeMap<String, Vec<f64>>, name: &str) -> Result<f64> {
    match values.get(name).map(Vec::as_slice) {
        Some([value]) => Ok(*value),
        other => Err(Error::Design(format!("{name} printed as {other:?}, not once"))),
    }
}

fn split(text: &str) -> Result<Split> {
    let values = ngspice::all_values(text)?;
    let mut terms = [0.0; 5];
    for (term, name) in terms.iter_mut().zip(TERMS) {
        *term = once(&values, name)?;
    }
    Ok(Split {
        vos_y: once(&values, "vos_y")?,
        terms,
        residual: once(&values, "term_residual")?,
    })
}

/// z_offset.sp's vos_y and the split of a terms deck, on one netlist
struct Point {
    reference: f64,
    split: Split,
}

fn point(run_name: &str, deck: &str, netlist: &str, code: u32) -> Result<Point> {
    let text = run(
        &format!("{run_name}_reference"),
        "z_offset",
        &bench("z_offset"),
        netlist,
        code,
    )?;
    Ok(Point {
        reference: once(&ngspice::all_values(&text)?, "vos_y")?,
        split: split(&run(run_name, "z_offset_terms", deck, netlist, code)?)?,
    })
}

/// The change of z_offset.sp's vos_y from `base` to `planted` and what the
/// split misses of it. `term` must carry that change and every other term
/// stay nearly still.
fn misses(at: &str, base: &Point, planted: &Point, term: &str) -> (f64, Vec<String>) {
    let index = TERMS.iter().position(|name| *name == term).unwrap();
    let change = planted.reference - base.reference;
    let (before, after) = (&base.split, &planted.split);
    let moves: Vec<f64> = (0..5).map(|i| after.terms[i] - before.terms[i]).collect();
    println!(
        "| {at} | {:+.4} | {:+.4} | {} | {:+.1e} |",
        1e3 * change,
        1e3 * (after.vos_y - before.vos_y),
        moves
            .iter()
            .map(|m| format!("{:+.4}", 1e3 * m))
            .collect::<Vec<_>>()
            .join(" | "),
        after.residual
    );

    let mut misses = Vec::new();
    if change.abs() < LEAST_CHANGE {
        misses.push(format!("{at}: vos_y moved by {change:e} V only"));
        return (change, misses);
    }
    let own = after.vos_y - before.vos_y;
    if (own - change).abs() > 1e-4 * change.abs() {
        misses.push(format!(
            "{at}: the terms bench moved vos_y by {own:e} V, z_offset.sp by {change:e} V"
        ));
    }
    for (name, split) in [("base", before), ("planted", after)] {
        if split.residual.abs() > RESIDUAL * change.abs() {
            misses.push(format!("{at}: {name} residual {:e} V", split.residual));
        }
    }
    for (i, moved) in moves.iter().enumerate() {
        if i == index && (moved - change).abs() > MATCHING * change.abs() {
            misses.push(format!("{at}: {term} moved by {moved:e} V against {change:e} V"));
        }
        if i != index && moved.abs() > OTHERS * change.abs() {
            misses.push(format!("{at}: {} moved by {moved:e} V against {change:e} V", TERMS[i]));
        }
    }
    (change, misses)
}

/// The misses of the terms deck `deck` under one plant at one code
fn planted(case: &str, deck: &str, plant: &Plant, term: &str, code: u32) -> Vec<String> {
    let netlist = block();
    let base = point(&format!("{case}_{code}_base"), deck, &netlist, code).unwrap();
    let at = format!("{case} at code {code}, width x{}", plant.factor);
    let planted = point(
        &format!("{case}_{code}_{}", plant.factor),
        deck,
        &widened(&netlist, plant),
        code,
    )
    .unwrap();
    misses(&at, &base, &planted, term).1
}

fn header(title: &str) {
    println!("{title}; changes in mV");
    println!("| plant | z_offset.sp | vos_y | {} | residual (V) |", TERMS.join(" | "));
    println!("|---|---|---|---|---|---|---|---|---|");
}

/// Plants the imbalance up and down at codes 001 and 111, where the ladder
/// passes 1/8 and 7/8, and holds the split against z_offset.sp.
fn holds(case: &str, cell: &str, device: &str, term: &str) {
    let deck = bench("z_offset_terms");
    let netlist = block();
    header(&format!("{device} of {cell} against {term}"));
    let mut found = Vec::new();
    for code in [1, 7] {
        let base = point(&format!("{case}_{code}_base"), &deck, &netlist, code).unwrap();
        let mut changes = Vec::new();
        for factor in [1.02, 0.98] {
            let plant = Plant { cell, device, factor };
            let at = format!("{case} at code {code}, width x{factor}");
            let planted = point(
                &format!("{case}_{code}_{factor}"),
                &deck,
                &widened(&netlist, &plant),
                code,
            )
            .unwrap();
            let (change, misses) = misses(&at, &base, &planted, term);
            changes.push(change);
            found.extend(misses);
        }
        if changes[0] * changes[1] >= 0.0 {
            found.push(format!(
                "{case} at code {code}: wider and narrower moved vos_y by {changes:?} V"
            ));
        }
    }
    assert!(found.is_empty(), "{found:#?}");
}

// ONE TERM AT A TIME

#[test]
fn correction_sink_moves_term_cmfb() {
    holds("correction_p", "cmfb", "correction_p", "term_cmfb");
}

#[test]
fn ccii_out_z_sink_moves_term_copy_out() {
    holds("out_sink_z_p", "ccii_out", "sink_z_p", "term_copy_out");
}

// At code 111 the ladder takes ccii_out's X offset to ccii_in's Z, whose
// output conductance moves term_copy_in by about 4% of the change.
#[test]
fn ccii_out_x_fold_moves_term_x_out() {
    holds("out_fold_x_p", "ccii_out", "fold_x_p", "term_x_out");
}

#[test]
fn ccii_in_z_sink_moves_term_copy_in() {
    holds("in_sink_z_p", "ccii_in", "sink_z_p", "term_copy_in");
}

#[test]
fn ccii_in_y_pair_moves_term_x_in() {
    holds("in_pair_y_p", "ccii_in", "pair_y_p", "term_x_in");
}

// DECKS THAT MUST FAIL

/// The terms deck with `from` replaced by `to`, which must be there
fn edited(from: &str, to: &str) -> String {
    let deck = bench("z_offset_terms");
    assert!(deck.contains(from), "the terms deck has no '{from}'");
    deck.replace(from, to)
}

/// A deck edited from `from` to `to` must show `moved` moving wrongly and a
/// residual when `plant` is planted.
fn broken_deck_fails(run: &str, (from, to): (&str, &str), plant: &Plant, term: &str, code: u32, moved: &str) {
    let deck = edited(from, to);
    let misses = planted(run, &deck, plant, term, code);
    println!("{misses:#?}");
    assert!(
        misses.iter().any(|miss| miss.contains(&format!("{moved} moved"))),
        "{misses:#?}"
    );
    assert!(misses.iter().any(|miss| miss.contains("residual")), "{misses:#?}");
}

// Taking ccii_out's X current as it leaves X, without the turn of sign
// through the ladder, books a ccii_in imbalance twice into term_x_out.
#[test]
fn unturned_ladder_sign_fails_the_split() {
    let plant = Plant {
        cell: "ccii_in",
        device: "sink_z_p",
        factor: 1.02,
    };
    let edit = ("+ division * in_z_", "- division * in_z_");
    broken_deck_fails("unturned", edit, &plant, "term_copy_in", 7, "term_x_out");
}

#[test]
fn doubled_term_fails_the_split() {
    let plant = Plant {
        cell: "cmfb",
        device: "correction_p",
        factor: 1.02,
    };
    let edit = (
        "(standing_p - correction_p)) / 2 / $gm",
        "(standing_p - correction_p)) / $gm",
    );
    broken_deck_fails("doubled", edit, &plant, "term_cmfb", 1, "term_cmfb");
}

#[test]
fn swapped_cmfb_sense_fails_the_split() {
    let plant = Plant {
        cell: "cmfb",
        device: "correction_p",
        factor: 0.98,
    };
    let edit = (
        "((standing_n - correction_n) - (standing_p - correction_p))",
        "((correction_n - standing_n) - (correction_p - standing_p))",
    );
    broken_deck_fails("swapped", edit, &plant, "term_cmfb", 7, "term_cmfb");
}

#[test]
fn garbled_or_missing_term_fails_to_read() {
    let text = run("read", "z_offset_terms", &bench("z_offset_terms"), &block(), 3).unwrap();
    let clean = split(&text).unwrap();
    assert!(clean.residual.abs() < 1e-6, "{clean:?}");

    let line = text.lines().find(|line| line.starts_with("term_x_in = ")).unwrap();
    assert!(split(&text.replace(line, "term_x_in = 1.0e-0x5")).is_err());
    assert!(split(&text.replace(line, "")).is_err());
    assert!(split(&format!("{text}\n{line}\n")).is_err());

    let deck = edited("print term_copy_in\n", "");
    let text = run("missing", "z_offset_terms", &deck, &block(), 3).unwrap();
    let error = split(&text).unwrap_err().to_string();
    assert!(error.contains("term_copy_in"), "{error}");
}

// A device that the deck probes and the netlist lacks is an ngspice error,
// never a term of zero.
#[test]
fn renamed_device_fails_the_run() {
    let netlist = block();
    assert!(netlist.contains("\nXcorrection_n "));
    let renamed = netlist.replace("\nXcorrection_n ", "\nXcorrection_spare ");
    assert!(run("renamed", "z_offset_terms", &bench("z_offset_terms"), &renamed, 3).is_err());
}
