mod common;

use std::collections::BTreeMap;
use std::fs;
use std::path::PathBuf;

use captune_sizer::ngspice;
use common::run_bench;

/// The one value printed under `name`.
fn figure(values: &BTreeMap<String, Vec<f64>>, name: &str) -> f64 {
    match values.get(name).map(Vec::as_slice) {
        Some([value]) => *value,
        other => panic!("{name} printed as {other:?}, not once"),
    }
}

/// Within 0.1% of the hand figure, which the six digits of `$&` allow.
fn assert_near(run: &str, printed: f64, hand: f64) {
    assert!(
        printed.is_finite() && (printed - hand).abs() <= 1e-3 * hand.abs(),
        "{run}: printed {printed}, hand calculation {hand}"
    );
}

// QUIESCENT

// Iq is iq + 10 uA of ibias at each code. With one code at 450 uA, another at 380 uA and the rest at
// 400 uA, Iq is 410 uA at six codes, 460 and 390 uA. The mean is (6 x 410 + 460 + 390) / 8 = 413.75 uA,
// so iq_max = 460 uA and spread = 460 / 413.75 - 1 = 0.111782.
#[test]
fn quiescent_takes_the_largest_current_in_either_order() {
    for (run, figures) in [
        ("quiescent_high_2", [("iq2", 450e-6), ("iq5", 380e-6)]),
        ("quiescent_high_6", [("iq6", 450e-6), ("iq1", 380e-6)]),
    ] {
        let values = run_bench("quiescent", "dpccii_standin", run, &figures, &[]).unwrap();
        assert_near(run, figure(&values, "iq_max"), 460e-6);
        assert_near(run, figure(&values, "spread"), 0.111782);
    }
}

// iq0 = 480 uA and iq7 = 300 uA give Iq of 490 and 310 uA and 410 uA elsewhere, a mean of
// (490 + 310 + 6 x 410) / 8 = 407.5 uA. iq_max = 490 uA at code 000, and spread comes from code 111
// below the mean, 1 - 310 / 407.5 = 0.239264, against 490 / 407.5 - 1 = 0.202454 above it.
#[test]
fn quiescent_spread_takes_a_current_below_the_mean() {
    let run = "quiescent_ends";
    let figures = [("iq0", 480e-6), ("iq7", 300e-6)];
    let values = run_bench("quiescent", "dpccii_standin", run, &figures, &[]).unwrap();
    assert_near(run, figure(&values, "iq_max"), 490e-6);
    assert_near(run, figure(&values, "spread"), 0.239264);
}

// OFFSET

// The X resistor loads the two rxo, so V(xp) - V(xn) = vos rx / (rx + 2 rxo).
// vos = 2 mV, rxo = 1: 2e-3 x 8000 / 8002 = 1.999500e-3.
// vos = -3 mV, rxo = 100: -3e-3 x 8000 / 8200 = -2.926829e-3.
#[test]
fn offset_keeps_its_sign() {
    for (run, figures, hand) in [
        ("offset_above", [("vos", 2e-3), ("rxo", 1.0)], 1.999500e-3),
        ("offset_below", [("vos", -3e-3), ("rxo", 100.0)], -2.926829e-3),
    ] {
        let values = run_bench("offset", "dpccii_standin", run, &figures, &[]).unwrap();
        assert_near(run, figure(&values, "vos"), hand);
    }
}

// XRES

// +1 A into xp and -1 A into xn hold the midpoint of rx at 0, so each X sees rxo in parallel with rx / 2,
// and rx = 2 (unit + segment).
// unit = 1000, segment = 3000, rxo = 1: 4000 / 4001 = 0.999750.
// unit = 250, segment = 750, rxo = 50: 50 x 1000 / 1050 = 47.619048.
#[test]
fn xres_is_the_resistance_of_one_side() {
    for (run, figures, hand) in [
        (
            "xres_low",
            [("unit", 1000.0), ("segment", 3000.0), ("rxo", 1.0)],
            0.999750,
        ),
        (
            "xres_high",
            [("unit", 250.0), ("segment", 750.0), ("rxo", 50.0)],
            47.619048,
        ),
    ] {
        let values = run_bench("xres", "dpccii_standin", run, &figures, &[]).unwrap();
        assert_near(run, figure(&values, "rx"), hand);
    }
}

// DRIFT

// alpha moves by tc (T - 27) + tq (T - 27)^2 at every code, and ep and en cancel in the change.
// The poly is 6 kOhm of the 8 kOhm of rx, so an X current read across the whole rx would scale each change by 0.75.
// tc = -1e-4, tq = 1e-6: at -40 C 0.0067 + 0.004489 = 0.011189, at 125 C -0.0098 + 0.009604 = -0.000196.
// tc = 1e-4, tq = 1e-6: at -40 C -0.0067 + 0.004489 = -0.002211, at 125 C 0.0098 + 0.009604 = 0.019404.
#[test]
fn drift_takes_the_larger_change_in_either_order() {
    for (run, figures, hand) in [
        (
            "drift_cold",
            [("tc", -1e-4), ("tq", 1e-6), ("ep", 0.01), ("en", -0.004)],
            0.011189,
        ),
        (
            "drift_hot",
            [("tc", 1e-4), ("tq", 1e-6), ("ep", 0.0), ("en", 0.0)],
            0.019404,
        ),
    ] {
        let values = run_bench("drift", "dpccii_standin", run, &figures, &[]).unwrap();
        assert_near(run, figure(&values, "drift"), hand);
    }
}

// Z OFFSET

// Vzp and Vzn take what the Z sources leave, i(vzp) = -(alpha_p ix + izos / 2) and
// i(vzn) = alpha_n ix + izos / 2, and the common-mode term is the same on both and cancels.
// With Y at vcm, ix = vos / (rx + 2 rxo), so Iz_os = alpha vos / (rx + 2 rxo) + izos / 2 with
// alpha = code / 8 + (ep + en) / 2, and Gm = alpha / (rx + 2 rxo). Hence vos_y = vos + izos (rx + 2 rxo) / (2 alpha).
// code 1, izos = 1 uA: 0.5e-6 x 8002 / 0.125 = 32.0080e-3.
// code 7, izos = -2 uA: -1e-6 x 8002 / 0.875 = -9.145143e-3.
// code 4, vos = -4 mV, izos = -0.5 uA, ep = 0.02, en = 0.01: -4e-3 - 0.25e-6 x 8002 / 0.515 = -7.884466e-3.
#[test]
fn z_offset_is_referred_to_y_by_the_transconductance_of_its_code() {
    for (run, code, figures, hand) in [
        (
            "z_offset_1",
            1.0,
            [("izos", 1e-6), ("vos", 0.0), ("ep", 0.0), ("en", 0.0)],
            32.0080e-3,
        ),
        (
            "z_offset_7",
            7.0,
            [("izos", -2e-6), ("vos", 0.0), ("ep", 0.0), ("en", 0.0)],
            -9.145143e-3,
        ),
        (
            "z_offset_4",
            4.0,
            [("izos", -0.5e-6), ("vos", -4e-3), ("ep", 0.02), ("en", 0.01)],
            -7.884466e-3,
        ),
    ] {
        let values = run_bench("z_offset", "dpccii_standin", run, &figures, &[("code", code)]).unwrap();
        assert_near(run, figure(&values, "vos_y"), hand);
    }
}

// FAILURES

#[test]
fn garbled_figure_fails_to_read() {
    for (bench, parameters) in [
        ("quiescent", &[][..]),
        ("offset", &[][..]),
        ("xres", &[][..]),
        ("drift", &[][..]),
        ("z_offset", &[("code", 3.0)][..]),
    ] {
        let run = format!("garbled_{bench}");
        run_bench(
            bench,
            "dpccii_standin",
            &run,
            &[("vos", 1e-3), ("izos", 1e-7)],
            parameters,
        )
        .unwrap();

        // run_bench keeps the printed text beside the deck
        let log = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
            .join("benches")
            .join(&run)
            .join(format!("{bench}.out"));
        let text = fs::read_to_string(&log).unwrap();
        let (line, name) = text
            .lines()
            .filter_map(|line| Some((line, line.split_once(" = ")?.0)))
            .filter(|(_, name)| !name.contains(' '))
            .last()
            .unwrap();
        let garbled = text.replace(line, &format!("{name} = 1.0e-0x5"));
        assert!(
            ngspice::all_values(&text).is_ok(),
            "{bench}: the clean output does not read"
        );
        assert!(
            ngspice::all_values(&garbled).is_err(),
            "{bench}: a garbled {name} reads"
        );
    }
}

// At code 000 with no leakage and no offset both Z currents are zero, and the referral divides by zero.
#[test]
fn z_offset_without_transconductance_fails() {
    let figures = [("leak", 0.0), ("izos", 0.0)];
    assert!(run_bench(
        "z_offset",
        "dpccii_standin",
        "z_offset_open",
        &figures,
        &[("code", 0.0)]
    )
    .is_err());
}

// X held and units of 1 Ohm that stay on short the poly unpowered, 7998 Ohm in parallel with 2 Ohm.
#[test]
fn drift_with_the_poly_shorted_unpowered_fails() {
    assert!(run_bench("drift", "dpccii_standin_held_x", "drift_held_x", &[], &[]).is_err());
}

/// Listed miss: units of 1 kOhm that stay on with X held put 2 kOhm across
/// the 6 kOhm of poly unpowered. The poly measures as 1.5 kOhm, inside the
/// bench's window, and every alpha reads a quarter of its value. The bench
/// relies on the units opening with vdd at 0, which the netlist test of rx
/// holds by their gates on vdd.
#[test]
#[ignore = "listed miss: the drift bench cannot tell rx units that stay on unpowered"]
fn drift_with_rx_units_on_unpowered_fails() {
    let figures = [("unit", 1000.0), ("segment", 3000.0)];
    assert!(run_bench("drift", "dpccii_standin_held_x", "drift_units_on", &figures, &[]).is_err());
}
