mod common;

use std::collections::BTreeMap;

use captune_sizer::ngspice;

fn single(values: &BTreeMap<String, Vec<f64>>, name: &str) -> f64 {
    let printed = values
        .get(name)
        .unwrap_or_else(|| panic!("no figure {name} in {values:?}"));
    assert_eq!(printed.len(), 1, "{name} printed as {printed:?}");
    printed[0]
}

// FOLLOWER

#[test]
fn follower_bandwidth_is_the_follower_pole() {
    // One pole at fp = 50 MHz puts -3 dB at 50 MHz.
    // Each 1 pF hangs on rxo = 1 Ohm, a pole at 1 / (2 pi 1 Ohm 1 pF) = 159 GHz, so it does not move the figure.
    let values = common::run_bench("follower", "dpccii_standin", "follower", &[("fp", 50e6)], &[]).unwrap();
    let bandwidth = single(&values, "bw_hz");
    assert!((bandwidth / 50e6 - 1.0).abs() < 0.005, "bw_hz {bandwidth}");
}

#[test]
fn follower_without_a_crossing_fails_the_run() {
    // A pole at 1 THz leaves the sweep to 10 GHz without a -3 dB point, so the measure fails.
    assert!(common::run_bench("follower", "dpccii_standin", "follower_flat", &[("fp", 1e12)], &[]).is_err());
}

// PEAKING

/// 20 log10(Q / sqrt(1 - 1 / (4 Q^2))), the peak of 1 / (1 + 2 zeta s / wn + s^2 / wn^2) with Q = 1 / (2 zeta)
fn second_order_peaking_db(zeta: f64) -> f64 {
    let q = 1.0 / (2.0 * zeta);
    20.0 * (q / (1.0 - 1.0 / (4.0 * q * q)).sqrt()).log10()
}

#[test]
fn follower_peaking_is_that_of_a_second_order_response() {
    // The ringing stand-in's X follows Y in second order at fn = 20 MHz. Q = 2 peaks by 6.30 dB, and zeta = 0.4397
    // and 0.4464 by 2.049 and 1.950 dB, either side of the design's 2 dB. At 100 points a decade the sweep comes
    // within 1.2% of the peak frequency, which costs at most 0.002 dB of these peaks.
    for (zeta, past) in [(0.25, true), (0.4397, true), (0.4464, false)] {
        let hand = second_order_peaking_db(zeta);
        let values = common::run_bench(
            "follower",
            "dpccii_standin_ringing",
            &format!("follower_peaking_{zeta}"),
            &[("fn", 20e6), ("zeta", zeta)],
            &[],
        )
        .unwrap();
        let peaking = single(&values, "peaking_db");
        assert!(
            (peaking - hand).abs() < 0.01,
            "zeta {zeta}: peaking_db {peaking} against {hand}"
        );
        assert_eq!(peaking > 2.0, past, "zeta {zeta}: peaking_db {peaking}");
    }
}

#[test]
fn single_pole_follower_does_not_peak() {
    // The gain falls from 1 kHz on, so its largest value is the first.
    let values = common::run_bench(
        "follower",
        "dpccii_standin",
        "follower_single_pole",
        &[("fp", 50e6)],
        &[],
    )
    .unwrap();
    let peaking = single(&values, "peaking_db");
    assert!(peaking.abs() < 1e-9, "peaking_db {peaking}");
}

// HD3

#[test]
fn hd3_is_the_cubic_term_at_any_code() {
    // I1 = 100 mV / 8 kOhm = 12.5 uA. With k3 = 2.56e8 per A^2, k3 I1^2 = 0.04.
    // A3 / A1 = (k3 I1^2 / 4) / (1 + 3 k3 I1^2 / 4) = 0.01 / 1.03, which is -40.26 dBc.
    // alpha cancels in the ratio, so ep and en in either order leave it.
    for (code, ep, en) in [(3.0, 0.1, -0.05), (7.0, -0.05, 0.1)] {
        let values = common::run_bench(
            "hd3",
            "dpccii_standin",
            &format!("hd3_{code}"),
            &[("k3", 2.56e8), ("ep", ep), ("en", en)],
            &[("code", code)],
        )
        .unwrap();
        let hd3 = single(&values, "hd3_dbc");
        assert!((hd3 + 40.26).abs() < 0.1, "code {code}: hd3_dbc {hd3}");
        assert!(!values.contains_key("hd3_off_dbc"));
    }
}

#[test]
fn hd3_tells_compression_from_expansion() {
    // k3 = -2.56e8 gives A3 / A1 = 0.01 / 0.97, which is -39.74 dBc against -40.26 dBc for +2.56e8.
    let values = common::run_bench(
        "hd3",
        "dpccii_standin",
        "hd3_compressing",
        &[("k3", -2.56e8)],
        &[("code", 7.0)],
    )
    .unwrap();
    let hd3 = single(&values, "hd3_dbc");
    assert!((hd3 + 39.74).abs() < 0.1, "hd3_dbc {hd3}");
}

#[test]
fn hd3_takes_both_quadratures() {
    // A follower pole at fp = 1 MHz lags X by 45 degrees and scales it by 1/sqrt(2), so I1 = 8.84 uA.
    // With k3 = 2.56e8, k3 I1^2 = 0.02 and A3 / A1 = 0.005 / 1.015, which is -46.15 dBc.
    let values = common::run_bench(
        "hd3",
        "dpccii_standin",
        "hd3_lagging",
        &[("k3", 2.56e8), ("fp", 1e6)],
        &[("code", 5.0)],
    )
    .unwrap();
    let hd3 = single(&values, "hd3_dbc");
    assert!((hd3 + 46.15).abs() < 0.1, "hd3_dbc {hd3}");
}

#[test]
fn hd3_off_takes_the_code_111_fundamental() {
    // At code 000 each side carries leak = 1e-3, so A3 = 1e-3 x 0.01 x 12.5 uA.
    // At code 111 the differential alpha is 7/8 + (ep + en) / 2 = 0.9, so A1 = 0.9 x 1.03 x 12.5 uA.
    // The ratio 1e-5 / (0.9 x 1.03) is -99.34 dBc. One side alone would give alpha 0.975 or 0.825, 0.7 dB away.
    for (ep, en) in [(0.1, -0.05), (-0.05, 0.1)] {
        let values = common::run_bench(
            "hd3",
            "dpccii_standin",
            &format!("hd3_off_{ep}"),
            &[("k3", 2.56e8), ("leak", 1e-3), ("ep", ep), ("en", en)],
            &[("code", 0.0)],
        )
        .unwrap();
        let hd3_off = single(&values, "hd3_off_dbc");
        assert!((hd3_off + 99.34).abs() < 0.1, "ep {ep}: hd3_off_dbc {hd3_off}");
        assert!(!values.contains_key("hd3_dbc"));
    }
}

#[test]
fn hd3_lowf_is_the_cubic_term() {
    // k3 = -1.28e8 gives k3 I1^2 = -0.02 and A3 / A1 = 0.005 / 0.985, which is -45.89 dBc.
    let values = common::run_bench("hd3_lowf", "dpccii_standin", "hd3_lowf", &[("k3", -1.28e8)], &[]).unwrap();
    let hd3 = single(&values, "hd3_dbc");
    assert!((hd3 + 45.89).abs() < 0.1, "hd3_dbc {hd3}");
}

// STEP

#[test]
fn ringing_is_the_tail_of_a_second_order_follower() {
    // The follower rings at fn = 20 MHz with zeta = 0.01, so after the edge at 10.1 ns the Z current is
    // the settled step times 1 - exp(-zeta wn t) sin(wd t + acos(zeta)) / sqrt(1 - zeta^2), with zeta wn = 1.257e6 per s.
    // The window from 1.9 to 2 us holds two periods with a crest and a trough in the first, so the peak-to-peak lies
    // between the envelope 2 exp(-zeta wn t) at 1.89 us (0.186) and at 1.94 us (0.175). Summed exactly it is 0.1808.
    // The reference stays the code 111 step, so code 010 rings at 2/7 of that, 0.0517.
    for (code, ringing) in [(7.0, 0.1808), (2.0, 0.0517)] {
        let values = common::run_bench(
            "step",
            "dpccii_standin_ringing",
            &format!("step_{code}"),
            &[("fn", 20e6), ("zeta", 0.01)],
            &[("code", code)],
        )
        .unwrap();
        let printed = single(&values, "ringing");
        assert!((printed / ringing - 1.0).abs() < 0.03, "code {code}: ringing {printed}");
    }
}

#[test]
fn single_pole_follower_does_not_ring() {
    // One pole at 100 MHz has settled to exp(-1.89 us / 1.6 ns) long before the window.
    let values = common::run_bench("step", "dpccii_standin", "step_settled", &[], &[("code", 5.0)]).unwrap();
    let printed = single(&values, "ringing");
    assert!(printed.abs() < 1e-4, "ringing {printed}");
}

// FAILURES

#[test]
fn garbled_figure_line_fails() {
    assert!(ngspice::all_values("bw_hz               =  5.000060e+0x7\n").is_err());
    assert!(ngspice::all_values("hd3_dbc = -4.02158e+01\nringing = 0.18.2\n").is_err());
}

#[test]
fn standin_without_operating_point_fails_every_bench() {
    for (bench, code) in [
        ("follower", 7.0),
        ("hd3", 7.0),
        ("hd3", 0.0),
        ("hd3_lowf", 7.0),
        ("step", 7.0),
    ] {
        let run = format!("shorted_{bench}_{code}");
        let result = common::run_bench(bench, "dpccii_standin_shorted", &run, &[], &[("code", code)]);
        assert!(result.is_err(), "{bench} at code {code} passed: {result:?}");
    }
}
