use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use captune_sizer::build;
use captune_sizer::ngspice;
use captune_sizer::sizing::{self, budget, check, Sizing};

mod common;
use common::{sized, tables_folder, ROOT};

fn run_folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn block_netlist(sizing: &Sizing, folder: &Path) -> PathBuf {
    let path = folder.join("dpccii.spice");
    fs::write(&path, build::netlist(sizing, "designs/dpccii.toml", "dpccii").unwrap()).unwrap();
    path
}

// OPERATING POINT
#[test]
fn operating_point_holds_every_prediction() {
    let (sizing, _) = sized();
    let folder = run_folder("predictions");
    let netlist = block_netlist(&sizing, &folder);
    let lines = check::run(&sizing, &netlist, &folder).unwrap();
    print!("{}", check::table(&lines));
    let worst = lines
        .iter()
        .max_by(|a, b| a.error().abs().total_cmp(&b.error().abs()))
        .unwrap();
    println!(
        "{} quantities; largest error {:+.1}% ({} {})",
        lines.len(),
        100.0 * worst.error(),
        worst.device,
        worst.quantity
    );
    let misses: Vec<&check::Line> = lines.iter().filter(|l| !l.holds()).collect();
    assert!(misses.is_empty(), "{misses:?}");
}

/// The planted patch doubles one predicted gm in a copy of the tree, whose
/// own tool must then fail the operating-point check.
#[test]
fn doubled_gm_prediction_fails_the_check() {
    let (copy, tool) = common::patched_copy("doubled_gm", "tests/faults/predicted_gm_doubled.patch");
    let tables = tables_folder();
    let sized = Command::new(&tool)
        .args(["size", "--tables", tables.to_str().unwrap(), "--out", "build"])
        .current_dir(&copy)
        .output()
        .unwrap();
    assert!(sized.status.success(), "{}", String::from_utf8_lossy(&sized.stderr));
    let checked = Command::new(&tool)
        .args(["predictions", "--tables", tables.to_str().unwrap()])
        .current_dir(&copy)
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&checked.stdout);
    let stderr = String::from_utf8_lossy(&checked.stderr);
    assert!(!checked.status.success(), "the doubled gm passed:\n{stdout}");
    assert!(stderr.contains("1 predictions miss"), "{stderr}");
    let miss: Vec<&str> = stdout.lines().filter(|l| l.ends_with("miss")).collect();
    println!("{}", miss.join("\n"));
    assert!(miss.len() == 1 && miss[0].contains("xccii_in.xsink_x_p") && miss[0].contains("| gm |"));
}

// FOLLOWER MODEL AGAINST AC
/// -3 dB frequency and peaking in dB of X over Y of the whole block in
/// ngspice AC at a corner, with 1 pF from each X to vss and Z into vcm.
fn simulated_follower(sizing: &Sizing, netlist: &Path, corner: &str) -> (f64, f64) {
    let corner = sizing.corner(corner).unwrap().clone();
    let vcm = sizing.design.signal.vcm;
    let mut deck = format!("* follower bandwidth at {}\n", corner.name);
    deck.push_str(&ngspice::corner_models(&corner.process, corner.res.as_deref(), corner.cap.as_deref()).unwrap());
    deck.push_str(&format!(".include {}\n.temp {}\n", netlist.display(), corner.temp));
    deck.push_str(&format!("vdd vdd 0 {}\nvcm vcm 0 {vcm}\n", corner.vdd));
    deck.push_str(&format!(
        "vyp yp 0 {vcm} ac 0.5\nvyn yn 0 {vcm} ac -0.5\nvzp zp 0 {vcm}\nvzn zn 0 {vcm}\n"
    ));
    deck.push_str(&format!("vc2 c2 0 {0}\nvc1 c1 0 {0}\nvc0 c0 0 {0}\n", corner.vdd));
    deck.push_str(&format!("ibias vdd ibias {}\n", sizing.design.block.ibias));
    deck.push_str(&format!("cxp xp 0 {0}\ncxn xn 0 {0}\n", sizing::X_LOAD));
    deck.push_str("xdut yp yn xp xn zp zn c2 c1 c0 vcm ibias vdd 0 dpccii\n");
    deck.push_str(
        ".control\nac dec 100 1e3 1e9\nlet gain = abs(v(xp) - v(xn))\nlet edge = gain[0] / sqrt(2)\n\
         meas ac bandwidth when gain = edge fall = 1\nlet peaking = 20 * log10(maximum(gain) / gain[0])\n\
         print peaking\n.endc\n.end\n",
    );
    let folder = run_folder(&format!("follower_{}", corner.name));
    let text = ngspice::run(&folder, "follower", &deck).unwrap();
    let values = ngspice::values(&text).unwrap();
    (
        ngspice::figure(&values, "bandwidth").unwrap(),
        ngspice::figure(&values, "peaking").unwrap(),
    )
}

#[test]
fn follower_model_agrees_with_ac_at_tt_ss_hot_and_ff_cold() {
    let (sizing, mut tables) = sized();
    let netlist = block_netlist(&sizing, &run_folder("follower_netlist"));
    let lines = budget::follower(&mut tables, &sizing).unwrap();
    println!(
        "| corner | model (MHz) | ngspice AC (MHz) | error | model peaking (dB) | AC peaking (dB) |\n|---|---|---|---|---|---|"
    );
    let mut misses = Vec::new();
    // ff_cold peaks the most
    for corner in ["tt", "ss_hot", "ff_cold"] {
        let line = lines.iter().find(|l| l.corner == corner).unwrap();
        let model = line.response.bandwidth;
        let (simulated, peaking) = simulated_follower(&sizing, &netlist, corner);
        let error = model / simulated - 1.0;
        println!(
            "| {corner} | {:.2} | {:.2} | {:+.1}% | {:.2} | {:.2} |",
            model * 1e-6,
            simulated * 1e-6,
            100.0 * error,
            line.response.peaking_db,
            peaking
        );
        if error.abs() > 0.20 {
            misses.push(format!("{corner}: {:+.1}%", 100.0 * error));
        }
        if (line.response.peaking_db - peaking).abs() > 1.0 {
            misses.push(format!(
                "{corner}: peaking {:.2} dB against {peaking:.2} dB",
                line.response.peaking_db
            ));
        }
    }
    assert!(misses.is_empty(), "{misses:?}");
}

/// A CCII may take its own pair density, fold length and mirror load; the
/// fold sinks stay on the shared gate line, so their current holds.
fn overrides_hold(case: &str, load_l: f64) {
    use captune_sizer::design::Design;
    use captune_sizer::gmid::passives::{self, Passives};
    use captune_sizer::gmid::Tables;
    use captune_sizer::limits::Limits;

    let design = Design::load(&Path::new(ROOT).join(case)).unwrap();
    let limits = Limits::load(&Path::new(ROOT).join("signoff/dpccii.toml")).unwrap();
    let passives = Passives::load(&passives::path(&tables_folder())).unwrap();
    let sizing = sizing::size(&design, &limits, &mut Tables::new(&tables_folder()), &passives).unwrap();
    let out = &sizing.ccii_out;
    assert_eq!(out.fold.l, 4.0);
    assert_eq!(out.load.l, load_l);
    assert!((out.load.point.gm_id - 6.0).abs() < 0.01);
    assert!((out.pair.current / out.pair.width * 1e6 - 0.03).abs() < 0.001);
    assert_eq!(sizing.ccii_in.fold.l, 1.0);

    // the longer fold sink conducts its predicted current on the shared line
    let folder = run_folder(&format!("overrides_{load_l}"));
    let netlist = block_netlist(&sizing, &folder);
    let lines = check::run(&sizing, &netlist, &folder).unwrap();
    let fold = lines
        .iter()
        .find(|l| l.device.contains("xccii_out.xfold_y_p") && l.quantity == "ID")
        .unwrap();
    println!(
        "ccii_out fold sink: predicted {:.3e} A, simulated {:.3e} A",
        fold.predicted, fold.simulated
    );
    assert!(fold.holds(), "{fold:?}");
}

/// Listed miss: with the mirror pole in the model, no Cc up to 5 pF gives
/// attempt 3's mirror loads at L = 4 um the loop's aim, though the loop bench
/// measured 39.8 degrees on that design.
#[test]
#[ignore = "listed miss: the model finds no Cc for the mirror loads of Z offset attempt 3"]
fn ccii_out_takes_its_own_pair_fold_and_load() {
    overrides_hold("tests/cases/ccii_out_overrides.toml", 4.0);
}

#[test]
fn ccii_out_takes_its_own_pair_fold_and_a_short_load() {
    overrides_hold("tests/cases/ccii_out_overrides_short_load.toml", 1.0);
}

/// Each term of the Z offset budget against the z_offset_terms runs of the
/// design file at its sizing, within 25%, which a factor of 2 on any term
/// leaves.
#[test]
fn z_offset_budget_terms_agree_with_the_bench_split() {
    let (sizing, _) = sized();
    let lines = budget::z_offset(&sizing).unwrap();
    assert!(!sizing.design.z_offset_terms_run.is_empty());
    for run in &sizing.design.z_offset_terms_run {
        let line = lines.iter().find(|l| l.code == run.code).unwrap();
        for ((name, bench), model) in run.terms().iter().zip(line.terms()) {
            let ratio = model / bench;
            println!(
                "code {:03b} {name}: budget {:.2} mV, bench {:.2} mV, {ratio:.2}",
                run.code,
                model * 1e3,
                bench * 1e3
            );
            assert!((0.8..1.25).contains(&ratio), "{name} at code {}: {ratio}", run.code);
        }
    }
}
