use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn run_folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn tool(arguments: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_captune_sizer"));
    command.args(arguments);
    command
}

fn fails_with(output: Output, words: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "exit 0; stderr: {stderr}");
    assert!(stderr.contains(words), "stderr lacks '{words}': {stderr}");
}

fn files_under(folder: &Path) -> Vec<PathBuf> {
    let mut files = Vec::new();
    if let Ok(entries) = fs::read_dir(folder) {
        for entry in entries.flatten() {
            let path = entry.path();
            if path.is_dir() {
                files.extend(files_under(&path));
            } else {
                files.push(path);
            }
        }
    }
    files.sort();
    files
}

#[test]
fn default_build_writes_every_view() {
    let out = run_folder("cli_default");
    let output = tool(&["build", "--out", out.to_str().unwrap()]).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for cell in ["cdn", "bias", "cmfb", "inverter"] {
        for view in [
            format!("netlist/{cell}.spice"),
            format!("gds/{cell}.gds"),
            format!("lef/{cell}.lef"),
        ] {
            assert!(out.join(&view).is_file(), "{view} missing");
        }
    }
}

#[test]
fn unknown_cell_is_refused() {
    let out = run_folder("cli_unknown_cell");
    fails_with(
        tool(&["build", "--out", out.to_str().unwrap(), "nocell"])
            .output()
            .unwrap(),
        "unknown cell 'nocell'",
    );
    assert!(files_under(&out).is_empty());
}

#[test]
fn unset_kit_root_is_refused() {
    let out = run_folder("cli_no_pdk_root");
    let output = tool(&["build", "--out", out.to_str().unwrap()])
        .env_remove("PDK_ROOT")
        .output()
        .unwrap();
    fails_with(output, "PDK_ROOT is not set");
    assert!(files_under(&out).is_empty());
}

#[test]
fn device_below_kit_minimum_is_refused() {
    let out = run_folder("cli_below_minimum");
    let design = "tests/cases/inverter_below_minimum.toml";
    fails_with(
        tool(&["build", "--design", design, "--out", out.to_str().unwrap()])
            .output()
            .unwrap(),
        "sky130_fd_pr__nfet_01v8: finger width 0.4 um is below the kit minimum of 0.42 um",
    );
    assert!(files_under(&out).is_empty());
}

#[test]
fn unknown_design_key_is_named() {
    let out = run_folder("cli_unknown_key");
    let design = "tests/cases/unknown_key.toml";
    fails_with(
        tool(&["build", "--design", design, "--out", out.to_str().unwrap()])
            .output()
            .unwrap(),
        "unit_spacing",
    );
}

#[test]
fn missing_design_file_is_named() {
    let out = run_folder("cli_missing_design");
    let design = "tests/cases/no_such_design.toml";
    fails_with(
        tool(&["build", "--design", design, "--out", out.to_str().unwrap()])
            .output()
            .unwrap(),
        design,
    );
}

#[test]
fn unwritable_output_folder_is_refused() {
    let out = run_folder("cli_unwritable");
    // a folder under a plain file can't be made, even by root
    let blocker = out.join("plain_file");
    fs::write(&blocker, "not a folder").unwrap();
    let target = blocker.join("views");
    fails_with(
        tool(&["build", "--out", target.to_str().unwrap()]).output().unwrap(),
        "plain_file",
    );
}

#[test]
fn failed_build_leaves_earlier_views_whole() {
    let out = run_folder("cli_keep_finished");
    let out_text = out.to_str().unwrap();
    assert!(tool(&["build", "--out", out_text]).output().unwrap().status.success());
    let before: Vec<(PathBuf, Vec<u8>)> = files_under(&out)
        .into_iter()
        .map(|p| (p.clone(), fs::read(&p).unwrap()))
        .collect();

    // bad design: nothing is written
    let design = "tests/cases/inverter_below_minimum.toml";
    assert!(!tool(&["build", "--design", design, "--out", out_text])
        .output()
        .unwrap()
        .status
        .success());

    // the LEF folder turned into a file: the GDS is written first and must not replace the old one
    fs::remove_dir_all(out.join("lef")).unwrap();
    fs::write(out.join("lef"), "in the way").unwrap();
    let output = tool(&["build", "--out", out_text]).output().unwrap();
    fails_with(output, "lef");
    fs::remove_file(out.join("lef")).unwrap();
    for (path, bytes) in &before {
        if path.starts_with(out.join("lef")) {
            continue;
        }
        assert_eq!(&fs::read(path).unwrap(), bytes, "{} changed", path.display());
    }
    let leftovers: Vec<PathBuf> = files_under(&out)
        .into_iter()
        .filter(|p| p.to_string_lossy().contains("partial"))
        .collect();
    assert!(leftovers.is_empty(), "{leftovers:?}");
}

// LOOKUP AND WINDOW
fn stdout_values(output: &Output) -> Vec<(String, f64)> {
    String::from_utf8_lossy(&output.stdout)
        .lines()
        .map(|line| {
            let (name, value) = line.split_once(" = ").expect("name = value");
            (name.to_string(), value.parse().expect("a number"))
        })
        .collect()
}

/// A lookup on the fixture at tt, 27 C and L = 1 um.
fn lookup(device: &str, bias: &[&str]) -> Output {
    let mut arguments = vec!["lookup", "--tables", "tests/fixtures/gmid", "--device", device];
    arguments.extend(["--corner", "tt", "--temp", "27", "--l", "1"]);
    arguments.extend(bias);
    tool(&arguments).output().unwrap()
}

#[test]
fn lookup_prints_every_quantity() {
    let output = lookup("nfet_01v8", &["--vds", "0.3", "--vsb", "0", "--gmid", "15"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let values = stdout_values(&output);
    let names: Vec<&str> = values.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(names, ["vgs", "id_w", "gm_id", "gds_id", "vth", "vdsat", "cgg_w"]);
    assert!((values[2].1 - 15.0).abs() < 1e-4);
}

#[test]
fn lookup_past_the_table_fails() {
    let output = lookup("pfet_01v8", &["--vds", "0.3", "--vsb", "0.7", "--vgs", "0.9"]);
    fails_with(output, "Vsb = 0.7 V lies outside the table");
}

#[test]
fn lookup_without_a_gate_quantity_is_refused() {
    assert!(!lookup("nfet_01v8", &["--vds", "0.3", "--vsb", "0"]).status.success());
}

#[test]
fn window_holds_just_inside_and_fails_just_past() {
    let inside = tool(&["window", "--design", "tests/cases/window_tail_inside.toml"])
        .output()
        .unwrap();
    assert!(inside.status.success(), "{}", String::from_utf8_lossy(&inside.stderr));
    let text = String::from_utf8_lossy(&inside.stdout);
    assert!(text.contains("least margin_high = 0.0015 V at sf_cold"), "{text}");

    let past = tool(&["window", "--design", "tests/cases/window_tail_past.toml"])
        .output()
        .unwrap();
    fails_with(past, "vcm = 0.3 V falls outside the window at sf_cold, sf_1.62_-40");
}

// SIZING
/// A bad design file or a missing table writes neither netlist nor report.
fn size_fails_writing_nothing(name: &str, arguments: &[&str], words: &str) {
    let out = run_folder(name);
    let report = out.join("reports");
    let mut all = vec![
        "size",
        "--out",
        out.to_str().unwrap(),
        "--report",
        report.to_str().unwrap(),
        "--run",
        "test",
    ];
    all.extend(arguments);
    fails_with(tool(&all).output().unwrap(), words);
    assert!(files_under(&out).is_empty(), "{:?}", files_under(&out));
}

#[test]
fn size_names_an_unknown_key() {
    size_fails_writing_nothing(
        "size_unknown_key",
        &["--design", "tests/cases/unknown_key.toml"],
        "unit_spacing",
    );
}

#[test]
fn size_refuses_a_target_outside_the_tables() {
    size_fails_writing_nothing(
        "size_outside",
        &["--design", "tests/cases/target_outside_tables.toml"],
        "gm/ID of 40 1/V lies above the table",
    );
}

#[test]
fn size_names_a_missing_table() {
    let empty = run_folder("size_no_tables_folder");
    size_fails_writing_nothing("size_no_tables", &["--tables", empty.to_str().unwrap()], "passives.tsv");
}

#[test]
fn size_names_a_missing_gm_id_table() {
    let tables = run_folder("size_passives_only");
    fs::copy("build/gmid/passives.tsv", tables.join("passives.tsv")).unwrap();
    size_fails_writing_nothing(
        "size_no_gm_id",
        &["--tables", tables.to_str().unwrap()],
        "nfet_01v8/tt_27.tsv",
    );
}

#[test]
fn size_writes_the_netlists_and_the_report() {
    let out = run_folder("size_default");
    let report = out.join("reports");
    let output = tool(&[
        "size",
        "--out",
        out.to_str().unwrap(),
        "--report",
        report.to_str().unwrap(),
        "--run",
        "test",
    ])
    .output()
    .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for file in ["netlist/dpccii.spice", "reports/dpccii_sizing.md"] {
        assert!(out.join(file).is_file(), "{file} missing");
    }
    let block = fs::read_to_string(out.join("netlist/dpccii.spice")).unwrap();
    assert!(block.starts_with("* Written by captune_sizer"));
    assert!(!block
        .lines()
        .any(|l| l.starts_with('X') && l.ends_with(" m=1") && !l.contains("sky130_fd_pr__")));
}

#[test]
fn size_names_a_missing_record() {
    size_fails_writing_nothing(
        "size_no_record",
        &["--record", "tests/cases/no_such_record.md"],
        "tests/cases/no_such_record.md",
    );
}

#[test]
fn size_refuses_an_output_of_two_figures() {
    size_fails_writing_nothing(
        "size_output_garbled",
        &["--output", "2,1"],
        "--output takes SINK_L,SOURCE_L,QUIESCENT",
    );
}

#[test]
fn size_refuses_a_configuration_without_its_include() {
    size_fails_writing_nothing(
        "size_no_include",
        &["--configuration", "tests/cases/configuration_no_include.toml"],
        "signoff/nofile.toml",
    );
}

/// A study point takes the given lengths and current in place of the search.
#[test]
fn size_at_a_given_output_writes_those_devices() {
    let out = run_folder("size_output");
    let output = tool(&["size", "--output", "1,4,33e-6", "--out", out.to_str().unwrap()])
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let block = fs::read_to_string(out.join("netlist/dpccii.spice")).unwrap();
    let start = block.find(".subckt ccii_in ").expect("ccii_in in the block's netlist");
    let end = start + block[start..].find(".ends ccii_in").unwrap();
    let body: Vec<&str> = block[start..end].lines().collect();
    let line = |name: &str| {
        body.iter()
            .find(|l| l.starts_with(name))
            .copied()
            .unwrap_or_else(|| panic!("{name}"))
    };
    assert!(line("Xsink_x_p ").contains(" L=1 "), "{}", line("Xsink_x_p "));
    assert!(line("Xsource_z_n ").contains(" L=4 "), "{}", line("Xsource_z_n "));
}
