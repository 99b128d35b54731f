// Each test crate uses its own part of these helpers.
#![allow(dead_code)]

use std::path::{Path, PathBuf};

use captune_sizer::design::Design;
use captune_sizer::error::Error;
use captune_sizer::gmid::passives::{self, Passives};
use captune_sizer::gmid::Tables;
use captune_sizer::limits::{Corner, Limits};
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
/// `figures` are the stand-in's parameters for this run, and one that it
/// does not declare is an error.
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
    let cell = std::fs::read_to_string(Path::new(ROOT).join(format!("tests/cases/{standin}.sp"))).unwrap();
    let declared = declared_parameters(&cell, "dpccii");
    if let Some((name, _)) = figures.iter().find(|(name, _)| !declared.iter().any(|d| d == name)) {
        return Err(Error::Design(format!("{standin} declares no parameter {name}")));
    }
    setup.push_str(&cell);
    let overrides: Vec<String> = figures.iter().map(|(name, value)| format!("{name}={value}")).collect();
    let instance = " vdd 0 dpccii\n";
    assert!(deck.contains(instance), "{bench}: no dpccii instance on vdd and 0");
    let deck = deck.replace(instance, &format!(" vdd 0 dpccii {}\n", overrides.join(" ")));
    let text = ngspice::with_setup(&deck, &setup);
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("benches").join(run);
    let output = ngspice::run(&folder, bench, &text)?;
    ngspice::all_values(&output)
}

/// Parameters that the subcircuit `cell` declares on its `.subckt` line
/// and the continuation lines after it. ngspice passes over an instance
/// parameter that the subcircuit does not declare, so a misspelt figure
/// would leave the stand-in at its default.
fn declared_parameters(text: &str, cell: &str) -> Vec<String> {
    let mut names = Vec::new();
    let mut header = false;
    for line in text.lines() {
        let mut words = line.split_whitespace();
        match words.next() {
            Some(".subckt") => header = words.next() == Some(cell),
            Some("+") if header => {}
            _ => header = false,
        }
        if header {
            let pairs = line.split_whitespace().filter_map(|word| word.split_once('='));
            names.extend(pairs.map(|(name, _)| name.to_string()));
        }
    }
    names
}

/// Runs a bench deck on a netlist of the block as signoff runs it, in
/// `folder`: the title line, the corner's models, the sample's seed, the
/// temperature, the supply, the code and the cells, then the deck. Sample 0
/// has no mismatch.
pub fn run_on_netlist(
    folder: &Path,
    name: &str,
    deck: &str,
    netlist: &str,
    corner: &Corner,
    code: u32,
    sample: u32,
) -> captune_sizer::error::Result<String> {
    use captune_sizer::ngspice;
    std::fs::create_dir_all(folder).map_err(|e| Error::io(folder, e))?;
    let cells = folder.join("cells.spice");
    std::fs::write(&cells, netlist).map_err(|e| Error::io(&cells, e))?;
    let mut setup = ngspice::corner_models(&corner.process, corner.res.as_deref(), corner.cap.as_deref())?;
    if sample > 0 {
        setup = setup.replace(".param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=1\n");
        setup.push_str(&format!(".option seed={sample}\n"));
    }
    setup.push_str(&format!(
        ".temp {}\n.param vdd={}\n.param code={code}\n.include {}\n",
        corner.temp,
        corner.vdd,
        cells.display()
    ));
    ngspice::run(folder, name, &ngspice::with_setup(deck, &setup))
}

/// A corner of the block's configuration by name
pub fn corner(name: &str) -> captune_sizer::error::Result<Corner> {
    let limits = Limits::load(&Path::new(ROOT).join("signoff/dpccii.toml"))?;
    limits
        .corners
        .into_iter()
        .find(|corner| corner.name == name)
        .ok_or_else(|| Error::Design(format!("no corner {name} in signoff/dpccii.toml")))
}

/// A copy of the tree under the tests' scratch folder with a planted patch
/// applied, and its own tool built from it.
pub fn patched_copy(name: &str, patch: &str) -> (PathBuf, PathBuf) {
    use std::process::{Command, Stdio};
    let copy = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&copy);
    std::fs::create_dir_all(&copy).unwrap();
    for item in [
        "src",
        "Cargo.toml",
        "Cargo.lock",
        "designs",
        "signoff",
        "benches",
        "rustfmt.toml",
    ] {
        let status = Command::new("cp")
            .args(["-r", item, copy.to_str().unwrap()])
            .current_dir(ROOT)
            .status()
            .unwrap();
        assert!(status.success(), "copy of {item}");
    }
    let text = std::fs::read(Path::new(ROOT).join(patch)).unwrap();
    let mut child = Command::new("patch")
        .args(["-p1", "--quiet"])
        .current_dir(&copy)
        .stdin(Stdio::piped())
        .spawn()
        .unwrap();
    std::io::Write::write_all(child.stdin.as_mut().unwrap(), &text).unwrap();
    assert!(child.wait().unwrap().success(), "{patch} did not apply");

    // One target folder outlives the copies, so every patched build reuses the
    // compiled crates. Builds in it take turns under a lock, and each takes its
    // tool out before the next build can replace it.
    let target = Path::new(ROOT).join("target/planted");
    std::fs::create_dir_all(&target).unwrap();
    let lock = std::fs::File::create(target.join("turn.lock")).unwrap();
    lock.lock().unwrap();
    // Cargo takes the copy's sources as older than the last build in the
    // folder unless they are newer, whatever folder they lie in.
    for source in ["src/lib.rs", "src/main.rs"] {
        let file = std::fs::File::options().append(true).open(copy.join(source)).unwrap();
        file.set_modified(std::time::SystemTime::now()).unwrap();
    }
    let built = Command::new(env!("CARGO"))
        .args(["build", "--release", "--locked", "--offline"])
        .env("CARGO_TARGET_DIR", &target)
        .current_dir(&copy)
        .status()
        .unwrap();
    assert!(built.success(), "the copy with {patch} does not build");
    let tool = copy.join("captune_sizer");
    std::fs::copy(target.join("release/captune_sizer"), &tool).unwrap();
    lock.unlock().unwrap();
    (copy, tool)
}

/// What a mutation does to its one device
#[derive(Clone, Copy, Debug)]
pub enum Change<'a> {
    /// W or L times a factor
    Scaled(&'a str, f64),
    /// another kit subcircuit in place of the device's own
    Model(&'a str),
}

/// One device of one cell of the block, changed
#[derive(Clone, Copy, Debug)]
pub struct Mutation<'a> {
    pub cell: &'a str,
    pub instance: &'a str,
    pub change: Change<'a>,
}

/// The netlist with the mutation applied. The instance must stand once in
/// its cell, and what it changes once on its line.
pub fn mutated(netlist: &str, mutation: &Mutation) -> captune_sizer::error::Result<String> {
    let mut cell = String::new();
    let mut found = 0;
    let mut lines = Vec::new();
    for line in netlist.lines() {
        let mut words: Vec<String> = line.split_whitespace().map(String::from).collect();
        match words.first().map(String::as_str) {
            Some(".subckt") if words.len() > 1 => cell = words[1].clone(),
            Some(".ends") => cell.clear(),
            Some(first) if cell == mutation.cell && first.eq_ignore_ascii_case(mutation.instance) => {
                found += 1;
                change(&mut words, mutation.change)
                    .map_err(|e| Error::Design(format!("{} of {}: {e}: {line}", mutation.instance, mutation.cell)))?;
                lines.push(words.join(" "));
                continue;
            }
            _ => {}
        }
        lines.push(line.to_string());
    }
    if found != 1 {
        return Err(Error::Design(format!(
            "{} found {found} times in {}",
            mutation.instance, mutation.cell
        )));
    }
    Ok(lines.join("\n") + "\n")
}

fn change(words: &mut [String], change: Change<'_>) -> std::result::Result<(), String> {
    match change {
        Change::Scaled(key, factor) => {
            let prefix = format!("{key}=");
            let mut given = words.iter_mut().filter(|word| word.starts_with(&prefix));
            let (Some(word), None) = (given.next(), given.next()) else {
                return Err(format!("no single {key}"));
            };
            let value: f64 = word[prefix.len()..]
                .parse()
                .map_err(|_| format!("{key} is no number"))?;
            *word = format!("{prefix}{}", value * factor);
        }
        Change::Model(model) => {
            let mut kit = words.iter_mut().filter(|word| word.starts_with("sky130_fd_pr__"));
            let (Some(word), None) = (kit.next(), kit.next()) else {
                return Err("no single kit subcircuit".into());
            };
            *word = model.to_string();
        }
    }
    Ok(())
}
