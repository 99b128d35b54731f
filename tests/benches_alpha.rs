mod common;
use common::run_bench;

fn one(values: &std::collections::BTreeMap<String, Vec<f64>>, name: &str) -> f64 {
    let list = values
        .get(name)
        .unwrap_or_else(|| panic!("no figure {name} in {values:?}"));
    assert_eq!(list.len(), 1, "{name}: {list:?}");
    list[0]
}

// ALPHA
/// alpha = code/8 + ep on zp and + en on zn: the differential alpha errs by
/// the mean of the two, and each side by its own.
#[test]
fn alpha_prints_the_differential_and_each_side() {
    let values = run_bench(
        "alpha",
        "dpccii_standin",
        "alpha_5",
        &[("ep", 0.004), ("en", -0.002)],
        &[("code", 5.0)],
    )
    .unwrap();
    let errors = &values["error"];
    assert_eq!(errors.len(), 3, "{errors:?}");
    assert!((errors[0] - 0.001).abs() < 1e-5, "differential {}", errors[0]);
    assert!((errors[1] - 0.004).abs() < 1e-5, "p side {}", errors[1]);
    assert!((errors[2] - 0.002).abs() < 1e-5, "n side {}", errors[2]);
    assert!(!values.contains_key("leakage"));
}

/// Swapping the sides' errors swaps the side figures and keeps the
/// differential one.
#[test]
fn alpha_sides_follow_their_own_z() {
    let values = run_bench(
        "alpha",
        "dpccii_standin",
        "alpha_5_swapped",
        &[("ep", -0.002), ("en", 0.004)],
        &[("code", 5.0)],
    )
    .unwrap();
    let errors = &values["error"];
    assert!((errors[0] - 0.001).abs() < 1e-5);
    assert!((errors[1] - 0.002).abs() < 1e-5);
    assert!((errors[2] - 0.004).abs() < 1e-5);
}

/// A Z copy of the wrong sign reads as alpha = -code/8, an error of twice
/// code/8.
#[test]
fn alpha_of_the_wrong_sign_is_a_full_miss() {
    let values = run_bench(
        "alpha",
        "dpccii_standin",
        "alpha_sign",
        &[("ep", -0.25), ("en", -0.25)],
        &[("code", 1.0)],
    )
    .unwrap();
    assert!((values["error"][0] - 0.25).abs() < 1e-5);
}

#[test]
fn leakage_is_printed_at_code_zero_alone() {
    let values = run_bench(
        "alpha",
        "dpccii_standin",
        "alpha_0",
        &[("leak", -3e-4)],
        &[("code", 0.0)],
    )
    .unwrap();
    assert!((one(&values, "leakage") - 3e-4).abs() < 1e-8);
    assert!(!values.contains_key("error"));
}

#[test]
fn alpha_mc_keeps_the_sign_of_the_deviation() {
    let above = run_bench(
        "alpha_mc",
        "dpccii_standin",
        "alpha_mc_4",
        &[("ep", 0.003), ("en", 0.001)],
        &[("code", 4.0)],
    )
    .unwrap();
    assert!((one(&above, "deviation") - 0.002).abs() < 1e-5);
    let below = run_bench(
        "alpha_mc",
        "dpccii_standin",
        "alpha_mc_7",
        &[("ep", -0.003), ("en", -0.001)],
        &[("code", 7.0)],
    )
    .unwrap();
    assert!((one(&below, "deviation") + 0.002).abs() < 1e-5);
}

/// An open poly measures as more than 1 MOhm unpowered, so alpha would be a
/// division by almost nothing: the run must not pass quietly.
#[test]
fn alpha_with_open_poly_fails() {
    let result = run_bench(
        "alpha",
        "dpccii_standin",
        "alpha_open_poly",
        &[("segment", 1e30)],
        &[("code", 3.0)],
    );
    match result {
        Err(_) => {}
        Ok(values) => {
            let error = values["error"][0];
            assert!(!error.is_finite() || error > 0.1, "open poly read as {error}");
        }
    }
}

// X CURRENT ACROSS THE POLY
// The stand-in's Z copies the current through rx, 0.2 V / 2 (unit + segment) between the Y steps.
// A bench that took the X voltage across the whole rx over the poly alone would read alpha
// times 2 (unit + segment) / (2 segment). At code 6 with unit 3000 and segment 1000 that is
// 0.75 x 4, an error of 2.25, and with unit 500 and segment 3500 it is 0.75 x 8/7, an error
// of 0.107143. Across the poly the error is 0 either way.
#[test]
fn alpha_reads_the_x_current_across_the_poly_alone() {
    for (run, unit, segment) in [
        ("alpha_large_units", 3000.0, 1000.0),
        ("alpha_small_units", 500.0, 3500.0),
    ] {
        let values = run_bench(
            "alpha",
            "dpccii_standin",
            run,
            &[("unit", unit), ("segment", segment)],
            &[("code", 6.0)],
        )
        .unwrap();
        let errors = &values["error"];
        assert_eq!(errors.len(), 3, "{run}: {errors:?}");
        assert!(errors.iter().all(|e| e.abs() < 1e-5), "{run}: {errors:?}");
    }
}

// The poly must measure between 100 Ohm and 1 MOhm, 2 segment here. Units
// of 10 Ohm keep most of the X step across a short poly.
#[test]
fn poly_just_inside_its_window_passes_and_just_past_fails() {
    for (run, segment, inside) in [
        ("alpha_poly_101", 50.5, true),
        ("alpha_poly_99", 49.5, false),
        ("alpha_poly_990k", 4.95e5, true),
        ("alpha_poly_1010k", 5.05e5, false),
    ] {
        let result = run_bench(
            "alpha",
            "dpccii_standin",
            run,
            &[("segment", segment), ("unit", 10.0)],
            &[("code", 5.0)],
        );
        match (result, inside) {
            (Ok(values), true) => assert!(values["error"][0] < 1e-5, "{run}: {values:?}"),
            (Err(_), false) => {}
            (result, _) => panic!("{run}: {result:?}"),
        }
    }
}

/// Units that never conduct leave the X current at 0.2 V / 2 TOhm, and the
/// ratio of two tiny currents would read as an exact alpha. The bench asks
/// for 10 mV of X step across the poly. With units of u Ohm around 6 kOhm of
/// poly the 200 mV step puts 200 mV x 3000 / (3000 + u) across it, 10.17 mV
/// at 56 kOhm and 9.84 mV at 58 kOhm.
#[test]
fn alpha_with_too_little_x_current_fails() {
    for (bench, run, unit, passes) in [
        ("alpha", "alpha_open_units", 1e12, false),
        ("alpha", "alpha_units_56k", 56e3, true),
        ("alpha", "alpha_units_58k", 58e3, false),
        ("alpha_mc", "alpha_mc_units_58k", 58e3, false),
    ] {
        let result = run_bench(bench, "dpccii_standin", run, &[("unit", unit)], &[("code", 5.0)]);
        assert_eq!(result.is_ok(), passes, "{run}: {result:?}");
    }
}

/// ngspice passes over an instance parameter that the subcircuit does not
/// declare, so a figure the stand-in lacks must stop the run.
#[test]
fn figure_the_standin_lacks_fails() {
    let result = run_bench(
        "alpha",
        "dpccii_standin",
        "alpha_undeclared",
        &[("rx", 8000.0)],
        &[("code", 5.0)],
    );
    assert!(result.is_err(), "{result:?}");
}

// CMFB
/// The stand-in's loop settles the Z common mode to vcm + cmerr from either
/// start, just inside and just past the 1 mV bound.
#[test]
fn cmfb_error_reads_the_settled_common_mode() {
    for cmerr in [0.9e-3, 1.1e-3, -1.1e-3] {
        let values = run_bench(
            "cmfb",
            "dpccii_standin",
            &format!("cmfb_{cmerr}"),
            &[("cmerr", cmerr)],
            &[],
        )
        .unwrap();
        let error = one(&values, "vcm_error");
        assert!((error - cmerr.abs()).abs() < 2e-5, "cmerr {cmerr}: {error}");
    }
}

/// A slow loop leaves part of the start's error. Each Z moves towards
/// vcm + cmerr with a time constant of 2 pF / gcm for the 20 us less the
/// 10 ns hold, and the worse start is the one printed, whichever runs first.
#[test]
fn cmfb_prints_the_worse_start() {
    let remaining = |gcm: f64| (-(20e-6 - 10.5e-9) / (2e-12 / gcm)).exp();

    // slow: from vdd the error stays near 1.5 V, the later run
    let keep = remaining(1e-9);
    let values = run_bench("cmfb", "dpccii_standin", "cmfb_slow", &[("gcm", 1e-9)], &[]).unwrap();
    let error = one(&values, "vcm_error");
    assert!((error - 1.5 * keep).abs() < 0.005, "{error} against {}", 1.5 * keep);

    // target at -0.7 V: the start from 0 V, the first run, ends further away
    let keep = remaining(1e-7);
    let from_zero = (-0.7 * (1.0 - keep) - 0.3).abs();
    let from_vdd = (1.8 * keep - 0.7 * (1.0 - keep) - 0.3).abs();
    assert!(from_zero > from_vdd);
    let values = run_bench(
        "cmfb",
        "dpccii_standin",
        "cmfb_first",
        &[("gcm", 1e-7), ("cmerr", -1.0)],
        &[],
    )
    .unwrap();
    let error = one(&values, "vcm_error");
    assert!((error / from_zero - 1.0).abs() < 0.01, "{error} against {from_zero}");
}

#[test]
fn garbled_figure_fails() {
    assert!(captune_sizer::ngspice::all_values("vcm_error = 1.0e-0x3\n").is_err());
}
