use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};

use captune_sizer::ngspice;

mod common;
use common::ROOT;

/// Runs the loop bench on the stand-in with its defaults replaced, as
/// signoff runs it: the title line, the parameters, then the cells.
fn phase_margin(run: &str, figures: &[(&str, &str)]) -> captune_sizer::error::Result<f64> {
    let deck = fs::read_to_string(Path::new(ROOT).join("benches/loop.sp")).unwrap();
    let mut cells = fs::read_to_string(Path::new(ROOT).join("tests/cases/loop_standin.sp")).unwrap();
    for (name, value) in figures {
        let default = cells
            .split_whitespace()
            .find(|word| word.starts_with(&format!("{name}=")))
            .unwrap()
            .to_string();
        cells = cells.replace(&default, &format!("{name}={value}"));
    }
    let setup = format!(".param vdd=1.8\n.param code=7\n{cells}");
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("loop").join(run);
    let text = ngspice::run(&folder, "loop", &ngspice::with_setup(&deck, &setup))?;
    ngspice::figure(&ngspice::values(&text)?, "phase_margin")
}

/// The closed form: T = a0 k / ((1 + j f/f1) (1 + j f/f2)) with k = ri / (ri + ro),
/// crossing 1 where a0 k = sqrt((1 + (f/f1)^2)(1 + (f/f2)^2)), found here by
/// bisection, and PM = 180 - atan(fc/f1) - atan(fc/f2) in degrees.
fn hand(a0: f64, f1: f64, f2: f64, ro: f64, ri: f64) -> f64 {
    let gain = a0 * ri / (ri + ro);
    let magnitude = |f: f64| gain / ((1.0 + (f / f1).powi(2)) * (1.0 + (f / f2).powi(2))).sqrt();
    let (mut low, mut high) = (f1, 1e12);
    for _ in 0..200 {
        let middle = (low * high).sqrt();
        if magnitude(middle) > 1.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let crossing = (low * high).sqrt();
    180.0 - ((crossing / f1).atan() + (crossing / f2).atan()) * 180.0 / PI
}

#[test]
fn phase_margin_of_a_two_pole_loop() {
    for (run, f2, expected_range) in [("far", "20meg", 50.0..80.0), ("near", "5meg", 20.0..40.0)] {
        let f2_value = if f2 == "20meg" { 20e6 } else { 5e6 };
        let expected = hand(1000.0, 10e3, f2_value, 100.0, 1e6);
        assert!(expected_range.contains(&expected), "hand {expected}");
        let printed = phase_margin(run, &[("f2", f2)]).unwrap();
        println!("f2 = {f2}: hand {expected:.2} deg, printed {printed:.2} deg");
        assert!((printed - expected).abs() < 0.5, "{printed} against {expected}");
    }
}

/// With ro against ri the probe must still take the divider into the loop
/// gain: a0 ri / (ri + ro) at 10 kOhm against 10 kOhm halves it.
#[test]
fn output_and_input_impedances_enter_the_loop_gain() {
    let expected = hand(1000.0, 10e3, 20e6, 10e3, 10e3);
    let printed = phase_margin("divider", &[("ro", "10k"), ("ri", "10k")]).unwrap();
    println!("ro = ri = 10 kOhm: hand {expected:.2} deg, printed {printed:.2} deg");
    assert!((printed - expected).abs() < 0.5, "{printed} against {expected}");
}

/// Positive feedback reads as a negative phase margin, never as a stable loop.
#[test]
fn positive_feedback_reads_negative() {
    let printed = phase_margin("positive", &[("a0", "-1000")]).unwrap();
    assert!(printed < 0.0, "{printed}");
}

#[test]
fn garbled_figure_fails() {
    assert!(ngspice::values("phase_margin = 4.5e1x\n").is_err());
}
