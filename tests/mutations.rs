use std::fs;
use std::path::{Path, PathBuf};

use captune_sizer::error::{Error, Result};
use captune_sizer::limits::{Limits, Spec};
use captune_sizer::ngspice;

mod common;
use common::{corner, mutated, run_on_netlist, Change, Mutation, ROOT};

/// Where a case reads its figure: a bench and a row of signoff/dpccii.toml
/// at one of its corners and one code, on mismatch samples 1 to `samples`
/// or without mismatch where that is 0
struct Point {
    bench: &'static str,
    figure: &'static str,
    row: &'static str,
    corner: &'static str,
    code: u32,
    samples: u32,
}

fn block() -> String {
    fs::read_to_string(Path::new(ROOT).join("netlist/dpccii.spice")).unwrap()
}

fn configuration() -> Limits {
    Limits::load(Path::new("signoff/dpccii.toml")).unwrap()
}

fn run(folder: &Path, point: &Point, netlist: &str, sample: u32) -> Result<Vec<f64>> {
    let deck = fs::read_to_string(Path::new(ROOT).join(format!("benches/{}.sp", point.bench)))
        .map_err(|e| Error::io(Path::new(point.bench), e))?;
    let folder = folder.join(format!("sample_{sample}"));
    let corner = corner(point.corner)?;
    let text = run_on_netlist(&folder, point.bench, &deck, netlist, &corner, point.code, sample)?;
    ngspice::all_values(&text)?
        .remove(point.figure)
        .ok_or_else(|| Error::Design(format!("{} printed no {}", point.bench, point.figure)))
}

/// The values that the row judges at the point: what the runs print, or
/// over samples the mean less and plus three sample sigmas of them.
fn values(run_name: &str, point: &Point, netlist: &str) -> Result<Vec<f64>> {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("mutations")
        .join(run_name);
    if point.samples == 0 {
        return run(&folder, point, netlist, 0);
    }
    let samples: Vec<u32> = (1..=point.samples).collect();
    let mut printed = Vec::new();
    for (result, _) in ngspice::in_parallel(
        &samples,
        2,
        |&sample| run(&folder, point, netlist, sample),
        |_, _, _, _| {},
    ) {
        match result?[..] {
            [value] => printed.push(value),
            ref other => return Err(Error::Design(format!("{} printed {other:?}, not once", point.figure))),
        }
    }
    three_sigma(&printed)
}

fn three_sigma(values: &[f64]) -> Result<Vec<f64>> {
    if values.len() < 2 {
        return Err(Error::Design(format!("{} values give no sigma", values.len())));
    }
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    let sigma = (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (count - 1.0)).sqrt();
    Ok(vec![mean - 3.0 * sigma, mean + 3.0 * sigma])
}

/// The value nearest to failing the row: the greatest under a lone upper
/// bound, the least over a lone lower bound, and under two bounds the one
/// with the least room to either.
fn judged(values: &[f64], spec: &Spec) -> Result<f64> {
    let room = |value: f64| {
        let above = spec.min.map(|low| value - low);
        let below = spec.max.map(|high| high - value);
        match (above, below) {
            (Some(a), Some(b)) => Some(a.min(b)),
            (a, b) => a.or(b),
        }
    };
    let mut worst: Option<(f64, f64)> = None;
    for &value in values {
        let left = room(value).ok_or_else(|| Error::Design(format!("row {} has no bound", spec.name)))?;
        if worst.is_none_or(|(least, _)| left < least) {
            worst = Some((left, value));
        }
    }
    worst
        .map(|(_, value)| value)
        .ok_or_else(|| Error::Design(format!("no value for row {}", spec.name)))
}

fn inside(value: f64, spec: &Spec) -> bool {
    spec.min.is_none_or(|low| value >= low) && spec.max.is_none_or(|high| value <= high)
}

/// Judges the point on the block and on the mutated block and prints both.
/// Returns the mutated figure and whether the row holds it.
fn judge(case: &str, mutation: Mutation, point: &Point) -> (f64, bool) {
    let limits = configuration();
    let spec = limits.specs.iter().find(|spec| spec.name == point.row).unwrap();
    let netlist = block();
    let base = judged(&values(&format!("{case}_base"), point, &netlist).unwrap(), spec).unwrap();
    let changed = mutated(&netlist, &mutation).unwrap();
    let changed = judged(&values(&format!("{case}_mutated"), point, &changed).unwrap(), spec).unwrap();
    let what = if point.samples > 0 {
        format!("3 sigma of {} samples", point.samples)
    } else {
        "no mismatch".to_string()
    };
    println!(
        "{case}: {} at {}, code {:03b}, {what}: {base:.5e} unmutated, {changed:.5e} mutated (bounds {:?} to {:?})",
        point.row, point.corner, point.code, spec.min, spec.max
    );
    (changed, inside(changed, spec))
}

/// The row must see the mutation.
fn caught(case: &str, mutation: Mutation, point: Point) {
    let (changed, held) = judge(case, mutation, &point);
    assert!(
        !held,
        "{case}: the row {} holds {changed:e} under the mutation",
        point.row
    );
}

/// The row must still hold under the mutation.
fn tolerated(case: &str, mutation: Mutation, point: Point) {
    let (changed, held) = judge(case, mutation, &point);
    assert!(
        held,
        "{case}: the row {} fails at {changed:e} under the mutation",
        point.row
    );
}

// MUTATIONS OF THE SCHEMATIC
// Each changes one device of one half, as the random draws of single-device
// mutations did, and reads the figure that the mutation moved most towards
// its bound in the study that the README gives.

/// The ten segments of the 2 MOhm bias carry no DC current, so one at twice
/// its length moves only the coupling corner of the p half, by less than
/// the resistor's own corners move it.
#[test]
fn bias_segment_of_ccii_out_at_twice_its_length_is_tolerated() {
    tolerated(
        "bias_p_4_long",
        Mutation {
            cell: "ccii_out",
            instance: "Xbias_p_4",
            change: Change::Scaled("L", 2.0),
        },
        Point {
            bench: "hd3_lowf",
            figure: "hd3_dbc",
            row: "hd3_lowf",
            corner: "ff_cold",
            code: 7,
            samples: 0,
        },
    );
}

#[test]
fn replica_feed_of_ccii_in_at_half_its_width_is_caught() {
    caught(
        "replica_feed_narrow",
        Mutation {
            cell: "ccii_in",
            instance: "Xreplica_feed",
            change: Change::Scaled("W", 0.5),
        },
        Point {
            bench: "alpha_mc",
            figure: "deviation",
            row: "alpha_mismatch_corners",
            corner: "ss_cold",
            code: 7,
            samples: 40,
        },
    );
}

/// Half of 0.69 um lies below the kit's least width of 0.35 um, so the
/// narrower resistor takes the kit's 0.35 um subcircuit at the same length.
#[test]
#[ignore = "listed miss: the follower keeps 44.1 MHz with the nulling resistor of ccii_in at half its width"]
fn nulling_resistor_of_ccii_in_at_half_its_width_is_caught() {
    caught(
        "nulling_p_narrow",
        Mutation {
            cell: "ccii_in",
            instance: "Xnulling_p",
            change: Change::Model("sky130_fd_pr__res_high_po_0p35"),
        },
        Point {
            bench: "follower",
            figure: "bw_hz",
            row: "follower_bw",
            corner: "ff_hot_low",
            code: 7,
            samples: 0,
        },
    );
}

/// The offset that this makes in ccii_out reaches the z_offset row, which is
/// already missed.
#[test]
#[ignore = "listed miss: cmfb_settle keeps 0.94 mV with a load cascode of ccii_out at twice its width"]
fn load_cascode_of_ccii_out_at_twice_its_width_is_caught() {
    caught(
        "load_cascode_y_p_wide",
        Mutation {
            cell: "ccii_out",
            instance: "Xload_cascode_y_p",
            change: Change::Scaled("W", 2.0),
        },
        Point {
            bench: "cmfb",
            figure: "vcm_error",
            row: "cmfb_settle",
            corner: "ss_cold",
            code: 7,
            samples: 0,
        },
    );
}

// THE HARNESS

const CELLS: &str = "\
.subckt one a b vss
Xfeed a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=3.44 nf=1 m=1
Xnull a b vss sky130_fd_pr__res_high_po_0p69 L=1.995 mult=1 m=1
.ends one
.subckt two a b vss
Xfeed a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
.ends two
";

fn row(min: Option<f64>, max: Option<f64>) -> Spec {
    Spec {
        name: "row".into(),
        min,
        max,
    }
}

#[test]
fn mutation_changes_its_device_alone() {
    let half = Mutation {
        cell: "one",
        instance: "Xfeed",
        change: Change::Scaled("W", 0.5),
    };
    let text = mutated(CELLS, &half).unwrap();
    assert!(
        text.contains("Xfeed a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.72 nf=1 m=1"),
        "{text}"
    );
    assert!(text.contains("W=2 nf=1"), "the device of cell two moved: {text}");
    let narrow = Mutation {
        cell: "one",
        instance: "xnull",
        change: Change::Model("sky130_fd_pr__res_high_po_0p35"),
    };
    assert!(mutated(CELLS, &narrow)
        .unwrap()
        .contains("sky130_fd_pr__res_high_po_0p35 L=1.995"));
}

#[test]
fn missing_or_garbled_device_fails() {
    let missing = Mutation {
        cell: "two",
        instance: "Xnull",
        change: Change::Scaled("L", 2.0),
    };
    assert!(mutated(CELLS, &missing).is_err());
    let twice = CELLS.replace(
        ".ends one",
        "Xfeed a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends one",
    );
    let feed = Mutation {
        cell: "one",
        instance: "Xfeed",
        change: Change::Scaled("W", 2.0),
    };
    assert!(mutated(&twice, &feed).is_err());
    assert!(mutated(&CELLS.replace("W=3.44", "W=3.4x"), &feed).is_err());
    let no_parameter = Mutation {
        cell: "one",
        instance: "Xfeed",
        change: Change::Scaled("M", 2.0),
    };
    assert!(mutated(CELLS, &no_parameter).is_err());
}

#[test]
fn judged_value_is_the_nearest_to_failing_in_either_order() {
    assert_eq!(judged(&[0.01, 0.02], &row(None, Some(0.03))).unwrap(), 0.02);
    assert_eq!(judged(&[0.02, 0.01], &row(None, Some(0.03))).unwrap(), 0.02);
    assert_eq!(judged(&[45e6, 41e6], &row(Some(40e6), None)).unwrap(), 41e6);
    assert_eq!(judged(&[41e6, 45e6], &row(Some(40e6), None)).unwrap(), 41e6);
    assert_eq!(judged(&[-0.014, 0.025], &row(Some(-0.03), Some(0.03))).unwrap(), 0.025);
    assert_eq!(judged(&[0.025, -0.028], &row(Some(-0.03), Some(0.03))).unwrap(), -0.028);
}

#[test]
fn judged_without_value_or_bound_fails() {
    assert!(judged(&[], &row(None, Some(0.03))).is_err());
    assert!(judged(&[0.01], &row(None, None)).is_err());
}

#[test]
fn bound_holds_up_to_its_value() {
    let both = row(Some(-0.03), Some(0.03));
    assert!(inside(0.03, &both) && inside(-0.03, &both));
    assert!(!inside(0.03001, &both) && !inside(-0.03001, &both));
    let lower = row(Some(40e6), None);
    assert!(inside(40e6, &lower) && !inside(39.99e6, &lower));
}

#[test]
fn three_sigma_is_about_the_mean_with_the_sample_sigma() {
    // mean 2 and sample sigma 1
    let spread = three_sigma(&[1.0, 2.0, 3.0]).unwrap();
    assert!(
        (spread[0] + 1.0).abs() < 1e-12 && (spread[1] - 5.0).abs() < 1e-12,
        "{spread:?}"
    );
    assert!(three_sigma(&[1.0]).is_err());
}
