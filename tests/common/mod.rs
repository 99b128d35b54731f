// Each test crate uses its own part of these helpers.
#![allow(dead_code)]

use std::path::{Path, PathBuf};

use captune_sizer::design::Design;
use captune_sizer::gmid::passives::{self, Passives};
use captune_sizer::gmid::Tables;
use captune_sizer::limits::Limits;
use captune_sizer::sizing::{self, Sizing};

pub const ROOT: &str = env!("CARGO_MANIFEST_DIR");

// The tables come from `make`, which builds them before the tests run.
pub fn tables_folder() -> PathBuf {
    Path::new(ROOT).join("build/gmid")
}

/// The default design sized on the built tables.
pub fn sized() -> (Sizing, Tables) {
    let design = Design::load(&Path::new(ROOT).join("designs/dpccii.toml")).unwrap();
    let limits = Limits::load(&Path::new(ROOT).join("signoff/dpccii.toml")).unwrap();
    let passives = Passives::load(&passives::path(&tables_folder())).unwrap();
    let mut tables = Tables::new(&tables_folder());
    let sizing = sizing::size(&design, &limits, &mut tables, &passives).unwrap();
    (sizing, tables)
}

/// Runs a bench deck of the block as signoff does, with the behavioural
/// stand-in `tests/cases/{standin}.sp` in place of the cell: the deck's
/// title line first, then the supply, the bench parameters and the stand-in.
/// `figures` are the stand-in's parameters for this run.
pub fn run_bench(
    bench: &str,
    standin: &str,
    run: &str,
    figures: &[(&str, f64)],
    parameters: &[(&str, f64)],
) -> captune_sizer::error::Result<std::collections::BTreeMap<String, Vec<f64>>> {
    use captune_sizer::ngspice;
    let deck = std::fs::read_to_string(Path::new(ROOT).join(format!("benches/{bench}.sp"))).unwrap();
    let mut setup = String::from(".param vdd=1.8\n");
    for (name, value) in parameters {
        setup.push_str(&format!(".param {name}={value}\n"));
    }
    setup.push_str(&std::fs::read_to_string(Path::new(ROOT).join(format!("tests/cases/{standin}.sp"))).unwrap());
    let overrides: Vec<String> = figures.iter().map(|(name, value)| format!("{name}={value}")).collect();
    let instance = " vdd 0 dpccii\n";
    assert!(deck.contains(instance), "{bench}: no dpccii instance on vdd and 0");
    let deck = deck.replace(instance, &format!(" vdd 0 dpccii {}\n", overrides.join(" ")));
    let text = ngspice::with_setup(&deck, &setup);
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("benches").join(run);
    let output = ngspice::run(&folder, bench, &text)?;
    ngspice::all_values(&output)
}
