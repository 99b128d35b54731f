use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};

use captune_sizer::ngspice;
use captune_sizer::sizing::model::Complex;

mod common;
use common::ROOT;

fn real(value: f64) -> Complex {
    Complex::new(value, 0.0)
}

const FREQUENCY: f64 = 1e6;
const TOLERANCE: f64 = 0.01;

/// One X of the stand-in: rx in series with lx behind a follower of loop gain a0.
#[derive(Clone, Copy)]
struct Half {
    rx: f64,
    lx: f64,
    a0: f64,
}

impl Half {
    fn new(rx: f64, lx: f64, a0: f64) -> Self {
        Self { rx, lx, a0 }
    }

    fn impedance(self) -> Complex {
        Complex::new(self.rx, 2.0 * PI * FREQUENCY * self.lx) / real(1.0 + self.a0)
    }
}

/// The figure and its misreadings from +1 A into xp and -1 A into xn, each X
/// in parallel with the ladder resistor.
struct Hand {
    impedance: f64,
    loaded: f64,
    sign_swapped: f64,
    p_half: f64,
}

fn hand(p: Half, n: Half, ladder: f64) -> Hand {
    let (p, n, ladder) = (p.impedance(), n.impedance(), real(ladder));
    let one = real(1.0);
    let parallel = |z: Complex| z * ladder / (z + ladder);
    let (vp, vn) = (parallel(p), -parallel(n));
    let (ladder_p, ladder_n) = (vp / ladder, vn / ladder);
    let difference = vp - vn;
    Hand {
        impedance: (difference / (vp / p - vn / n)).abs(),
        loaded: (difference / real(2.0)).abs(),
        sign_swapped: (difference / ((one + ladder_p) - (-one + ladder_n))).abs(),
        p_half: (vp / (one - ladder_p)).abs(),
    }
}

/// Runs the bench on the stand-in with its defaults replaced, as signoff
/// runs it, and returns what ngspice printed.
fn run(name: &str, standin: &str, figures: &[(&str, f64)]) -> captune_sizer::error::Result<String> {
    let deck = fs::read_to_string(Path::new(ROOT).join("benches/x_impedance.sp")).unwrap();
    let mut cells = fs::read_to_string(Path::new(ROOT).join(format!("tests/cases/{standin}.sp"))).unwrap();
    for (parameter, value) in figures {
        let default = cells
            .split_whitespace()
            .find(|word| word.starts_with(&format!("{parameter}=")))
            .unwrap_or_else(|| panic!("{standin} has no parameter {parameter}"))
            .to_string();
        cells = cells.replace(&default, &format!("{parameter}={value}"));
    }
    let setup = format!(".param vdd=1.8\n.param code=7\n{cells}");
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("x_impedance")
        .join(name);
    ngspice::run(&folder, "x_impedance", &ngspice::with_setup(&deck, &setup))
}

fn x_impedance(name: &str, p: Half, n: Half, ladder: f64) -> f64 {
    let figures = [
        ("a0", p.a0),
        ("rx_p", p.rx),
        ("lx_p", p.lx),
        ("rx_n", n.rx),
        ("lx_n", n.lx),
        ("rladder", ladder),
    ];
    assert_eq!(p.a0, n.a0, "the stand-in has one loop gain");
    let text = run(name, "x_impedance_standin", &figures).unwrap();
    ngspice::figure(&ngspice::values(&text).unwrap(), "x_impedance").unwrap()
}

fn assert_near(run: &str, printed: f64, hand: f64) {
    println!("{run}: printed {printed:.6} Ohm, hand {hand:.6} Ohm");
    assert!(
        printed.is_finite() && (printed - hand).abs() <= TOLERANCE * hand,
        "{run}: printed {printed}, hand calculation {hand}"
    );
}

/// A misreading must fall well outside the tolerance, or the run would not tell it from the figure.
fn assert_apart(run: &str, what: &str, misread: f64, hand: f64) {
    assert!(
        (misread - hand).abs() > 2.0 * TOLERANCE * hand,
        "{run}: {what} {misread} is too close to {hand} to be caught"
    );
}

// KNOWN IMPEDANCE

// rx = 40, lx = 6.3662 uH and a0 = 1 give (40 + j40) / 2 = 20 + j20 Ohm, 28.2843 Ohm.
// rx = 200, lx = 12.7324 uH and a0 = 3 give (200 + j80) / 4 = 50 + j20 Ohm, 53.8516 Ohm.
// Against the 500 Ohm ladder, leaving the ladder in reads 27.2 and 48.9 Ohm.
#[test]
fn x_impedance_is_the_known_impedance_at_1_mhz() {
    for (name, half, expected) in [
        ("known_low", Half::new(40.0, 6.3662e-6, 1.0), 28.2843),
        ("known_high", Half::new(200.0, 12.7324e-6, 3.0), 53.8516),
    ] {
        let figures = hand(half, half, 500.0);
        assert!(
            (figures.impedance - expected).abs() < 1e-3,
            "hand {}",
            figures.impedance
        );
        assert_apart(name, "the loaded figure", figures.loaded, figures.impedance);
        assert_apart(name, "the sign-swapped figure", figures.sign_swapped, figures.impedance);
        assert_near(name, x_impedance(name, half, half, 500.0), figures.impedance);
    }
}

// A 2 Ohm ladder takes 95% of the current from 20 + j20 Ohm, and the loaded figure reads 1.90 Ohm.
#[test]
fn ladder_far_below_x_is_taken_out() {
    let half = Half::new(40.0, 6.3662e-6, 1.0);
    let figures = hand(half, half, 2.0);
    assert!((figures.loaded - 1.9026).abs() < 1e-3, "hand {}", figures.loaded);
    assert_apart("low_ladder", "the loaded figure", figures.loaded, figures.impedance);
    assert_apart(
        "low_ladder",
        "the sign-swapped figure",
        figures.sign_swapped,
        figures.impedance,
    );
    assert_near(
        "low_ladder",
        x_impedance("low_ladder", half, half, 2.0),
        figures.impedance,
    );
}

// Unlike halves of 20 + j20 and 100 + j5 Ohm on 200 Ohm ladders read 56.248 Ohm in either order,
// against 28.284 Ohm for the p half alone and 44.179 Ohm with the ladders left in.
#[test]
fn unlike_halves_give_one_figure_in_either_order() {
    let first = Half::new(40.0, 6.3662e-6, 1.0);
    let second = Half::new(200.0, 1.59155e-6, 1.0);
    let mut printed = Vec::new();
    for (name, p, n) in [("unlike_pn", first, second), ("unlike_np", second, first)] {
        let figures = hand(p, n, 200.0);
        assert_apart(name, "the p half alone", figures.p_half, figures.impedance);
        assert_apart(name, "the loaded figure", figures.loaded, figures.impedance);
        let value = x_impedance(name, p, n, 200.0);
        assert_near(name, value, figures.impedance);
        printed.push(value);
    }
    assert!((printed[0] - printed[1]).abs() <= 1e-4 * printed[0], "{printed:?}");
}

// FAILURES

#[test]
fn garbled_figure_fails_to_read() {
    let text = run("garbled", "x_impedance_standin", &[]).unwrap();
    let line = text.lines().find(|line| line.starts_with("x_impedance = ")).unwrap();
    assert!(ngspice::values(&text).is_ok());
    assert!(ngspice::values(&text.replace(line, "x_impedance = 2.8e1x")).is_err());
    assert!(ngspice::values(&text.replace(line, "x_impedance = ")).is_err());
}

#[test]
fn missing_figure_fails() {
    let text = run("missing", "x_impedance_standin", &[]).unwrap();
    let line = text.lines().find(|line| line.starts_with("x_impedance = ")).unwrap();
    let values = ngspice::values(&text.replace(line, "")).unwrap();
    assert!(ngspice::figure(&values, "x_impedance").is_err());
}

// Without the ladder cell the deck does not run, and no figure comes back.
#[test]
fn standin_without_ladder_fails_the_run() {
    assert!(run("no_ladder", "x_impedance_standin_no_ladder", &[]).is_err());
}
