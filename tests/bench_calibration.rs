use std::collections::BTreeMap;
use std::fs;
use std::path::PathBuf;

use captune_sizer::ngspice;

/// Runs a bench deck as signoff does, with the stand-in in place of the cell:
/// the deck's title line first, then the supply and the bench parameters.
fn run_on_standin(
    bench: &str,
    standin: &str,
    run: &str,
    errors: &[(&str, f64)],
    parameters: &[(&str, f64)],
) -> captune_sizer::error::Result<BTreeMap<String, f64>> {
    let deck = fs::read_to_string(format!("benches/{bench}.sp")).unwrap();
    let mut setup = String::from(".param vdd=1.8\n");
    for (name, value) in parameters {
        setup.push_str(&format!(".param {name}={value}\n"));
    }
    setup.push_str(&fs::read_to_string(format!("tests/cases/{standin}.sp")).unwrap());
    let overrides: Vec<String> = errors.iter().map(|(name, value)| format!("{name}={value}")).collect();
    let deck = deck.replace("vdd 0 cdn\n", &format!("vdd 0 cdn {}\n", overrides.join(" ")));
    let text = ngspice::with_setup(&deck, &setup);
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("calibration").join(run);
    let output = ngspice::run(&folder, bench, &text)?;
    ngspice::values(&output)
}

fn figure(values: &BTreeMap<String, f64>, name: &str) -> f64 {
    ngspice::figure(values, name).unwrap()
}

#[test]
fn division_error_is_the_largest_miss_in_either_order() {
    let first = run_on_standin(
        "cdn_division",
        "cdn_standin",
        "division_a",
        &[("e3", 0.004), ("e5", 0.002)],
        &[],
    )
    .unwrap();
    assert!((figure(&first, "error") - 0.004).abs() < 1e-6);
    let second = run_on_standin(
        "cdn_division",
        "cdn_standin",
        "division_b",
        &[("e3", 0.002), ("e5", 0.004)],
        &[],
    )
    .unwrap();
    assert!((figure(&second, "error") - 0.004).abs() < 1e-6);
}

#[test]
fn division_error_takes_a_miss_below_as_well() {
    let values = run_on_standin(
        "cdn_division",
        "cdn_standin",
        "division_low",
        &[("e6", -0.006), ("e1", 0.001)],
        &[],
    )
    .unwrap();
    assert!((figure(&values, "error") - 0.006).abs() < 1e-6);
    assert!((figure(&values, "alpha_6") - 0.744).abs() < 1e-6);
}

#[test]
fn leakage_is_code_zero_alone_and_unsigned() {
    let values = run_on_standin(
        "cdn_division",
        "cdn_standin",
        "leakage_low",
        &[("e0", -3e-5), ("e7", 2e-3)],
        &[],
    )
    .unwrap();
    assert!((figure(&values, "leakage") - 3e-5).abs() < 1e-9);
    assert!((figure(&values, "error") - 2e-3).abs() < 1e-6);
    let values = run_on_standin("cdn_division", "cdn_standin", "leakage_high", &[("e0", 3e-5)], &[]).unwrap();
    assert!((figure(&values, "leakage") - 3e-5).abs() < 1e-9);
}

#[test]
fn deviation_keeps_its_sign_at_each_code() {
    let above = run_on_standin(
        "cdn_deviation",
        "cdn_standin",
        "deviation_4",
        &[("e4", 0.003), ("e7", -0.001)],
        &[("code", 4.0)],
    )
    .unwrap();
    assert!((figure(&above, "deviation") - 0.003).abs() < 1e-9);
    let below = run_on_standin(
        "cdn_deviation",
        "cdn_standin",
        "deviation_7",
        &[("e4", 0.003), ("e7", -0.001)],
        &[("code", 7.0)],
    )
    .unwrap();
    assert!((figure(&below, "deviation") + 0.001).abs() < 1e-9);
}

#[test]
fn open_input_reads_as_a_full_miss() {
    let values = run_on_standin("cdn_division", "cdn_standin_open", "open_division", &[], &[]).unwrap();
    assert!((figure(&values, "error") - 0.875).abs() < 1e-6);
}

#[test]
fn standin_without_operating_point_fails_the_run() {
    assert!(run_on_standin("cdn_division", "cdn_standin_loop", "loop_division", &[], &[]).is_err());
    assert!(run_on_standin(
        "cdn_deviation",
        "cdn_standin_loop",
        "loop_deviation",
        &[],
        &[("code", 4.0)]
    )
    .is_err());
}
