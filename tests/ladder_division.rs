use std::path::PathBuf;

use captune_sizer::cells::cdn;

mod common;

fn run_folder(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name)
}

#[test]
fn ladder_divides_by_eight_at_tt() {
    let (sizing, _) = common::sized();
    let circuit = captune_sizer::build::circuit(&sizing, cdn::NAME).unwrap();
    let alpha = cdn::transistor_alpha(&circuit, &run_folder("ladder_tt"), "tt", 27.0, 1.8).unwrap();

    println!("cdn at tt, 27 C, 1.8 V; 10 uA into in; o1 and o2 at 0.30 V");
    println!("| code | alpha | code/8 | error |");
    println!("|---|---|---|---|");
    for (code, value) in alpha.iter().enumerate() {
        let ideal = code as f64 / 8.0;
        let shown = if code == 0 {
            format!("{value:.2e}")
        } else {
            format!("{value:.6}")
        };
        println!("| {code:03b} | {shown} | {ideal:.3} | {:+.2e} |", value - ideal);
    }

    for (code, value) in alpha.iter().enumerate().skip(1) {
        let error = value - code as f64 / 8.0;
        assert!(error.abs() < 0.005, "code {code:03b}: alpha {value} is {error:+.5} off");
    }
    assert!(alpha[0].abs() < 1e-4, "code 000 leaks {}", alpha[0]);
}
