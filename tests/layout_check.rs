use std::process::Command;

mod common;

/// Builds the views of a patched copy and runs its layout check, which must
/// fail with a line that names `cell` and says `fault`.
fn planted_fault_fails(name: &str, patch: &str, cell: &str, fault: &str) {
    let (copy, tool) = common::patched_copy(name, patch);
    let tables = common::tables_folder();
    let built = Command::new(&tool)
        .args(["build", "--tables", tables.to_str().unwrap(), "--out", "build"])
        .current_dir(&copy)
        .output()
        .unwrap();
    assert!(built.status.success(), "{}", String::from_utf8_lossy(&built.stderr));
    let checked = Command::new(&tool)
        .args(["layout-check", "--gds", "build/gds"])
        .current_dir(&copy)
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&checked.stdout);
    println!("{stdout}");
    assert!(!checked.status.success(), "the layout check passed with {patch}");
    let named = stdout
        .lines()
        .any(|line| line.starts_with(&format!("{cell}: ")) && line.contains(fault));
    assert!(named, "no line of {cell} says '{fault}'");
}

#[test]
fn removed_guard_ring_fails_the_layout_check() {
    planted_fault_fails(
        "guard_ring_removed",
        "tests/faults/guard_ring_removed.patch",
        "bias",
        "diode_vbp (pfet_01v8) lies in no closed n-tap ring",
    );
}

#[test]
fn removed_pair_dummy_fails_the_layout_check() {
    planted_fault_fails(
        "pair_dummy_removed",
        "tests/faults/pair_dummy_removed.patch",
        "cmfb",
        "has no dummy at its right end, where reference_p stands",
    );
}

#[test]
fn swapped_pair_units_fail_the_layout_check() {
    planted_fault_fails(
        "pair_unit_swapped",
        "tests/faults/pair_unit_swapped.patch",
        "ccii_out",
        "pair_x_p and pair_y_p are not common-centroid",
    );
}

#[test]
fn layout_check_passes_on_every_drawn_cell() {
    let output = Command::new(env!("CARGO_BIN_EXE_captune_sizer"))
        .args(["layout-check", "--gds", "build/gds"])
        .current_dir(common::ROOT)
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "{stdout}{}",
        String::from_utf8_lossy(&output.stderr)
    );
    for cell in ["cdn", "bias", "cmfb", "inverter", "ccii_in", "ccii_out"] {
        assert!(stdout.contains(&format!("{cell}: ")), "{cell} not checked: {stdout}");
    }
}

#[test]
fn layout_check_of_a_missing_gds_fails() {
    let output = Command::new(env!("CARGO_BIN_EXE_captune_sizer"))
        .args(["layout-check", "--gds", "tests/cases/no_such_folder", "bias"])
        .current_dir(common::ROOT)
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).contains("bias: not checked"));
}
