use std::fs;
use std::path::{Path, PathBuf};

use captune_sizer::design::Design;
use captune_sizer::device::{Device as KitDevice, Nfet01v8, Pfet01v8};
use captune_sizer::gmid::{table_path, Bias, Device, Given, Table, Tables, WIDTH};
use captune_sizer::ngspice;
use captune_sizer::window::{self, Corner};

const FIXTURE: &str = "tests/fixtures/gmid";

// Full tables come from `make`, which builds them before the tests run.
fn built_tables() -> Tables {
    Tables::new(Path::new(env!("CARGO_MANIFEST_DIR")).join("build/gmid").as_path())
}

fn run_folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn nets(names: [&str; 4]) -> Vec<String> {
    names.iter().map(|n| n.to_string()).collect()
}

fn device_line(device: Device, l: f64, nets: Vec<String>) -> String {
    let kit = match device {
        Device::Nfet => KitDevice::Nfet01v8(Nfet01v8::new(WIDTH, l, 1, 1).unwrap()),
        Device::Pfet => KitDevice::Pfet01v8(Pfet01v8::new(WIDTH, l, 1, 1).unwrap()),
    };
    kit.spice_line("m1", &nets).unwrap()
}

fn print_parameters(device: Device, names: &[&str]) -> String {
    names
        .iter()
        .map(|p| format!("print @m.xm1.m{}[{p}]\n", device.model()))
        .collect()
}

fn read_parameter(values: &std::collections::BTreeMap<String, f64>, device: Device, name: &str) -> f64 {
    ngspice::figure(values, &format!("@m.xm1.m{}[{name}]", device.model())).unwrap()
}

/// ngspice operating point of the table's device at fixed voltages, as the
/// tables record it: ID/W, gm/ID, gds/ID, Vth, Vdsat, Cgg/W.
fn operating_point(device: Device, corner: &str, temp: i32, l: f64, vds: f64, vsb: f64, vgs: f64) -> [f64; 6] {
    let sign = if device == Device::Nfet { 1.0 } else { -1.0 };
    let mut deck = ngspice::header("one operating point", corner).unwrap();
    deck.push_str(&format!(
        ".temp {temp}\nvg g 0 {}\nvd d 0 {}\nvb b 0 {}\n",
        sign * vgs,
        sign * vds,
        -sign * vsb
    ));
    deck.push_str(&device_line(device, l, nets(["d", "g", "0", "b"])));
    deck.push_str("\n.control\nop\n");
    deck.push_str(&print_parameters(device, &["id", "gm", "gds", "vth", "vdsat", "cgg"]));
    deck.push_str(".endc\n.end\n");
    let folder = run_folder(&format!("op_{}_{corner}_{temp}_{l}_{vds}_{vsb}", device.name()));
    let values = ngspice::values(&ngspice::run(&folder, "op", &deck).unwrap()).unwrap();
    let read = |name: &str| read_parameter(&values, device, name).abs();
    let width = WIDTH * 1e-6;
    let id = read("id");
    [
        id / width,
        read("gm") / id,
        read("gds") / id,
        read("vth"),
        read("vdsat"),
        read("cgg") / width,
    ]
}

// LOOKUP AGAINST NGSPICE
const ALL: [&str; 6] = ["id_w", "gm_id", "gds_id", "vth", "vdsat", "cgg_w"];

/// The table against an ngspice operating point at ss and 125 C, at the gate
/// voltage that the lookup gave, for the quantities in `held`. ID/W and
/// gm/ID must agree within 2%, Vth within 5 mV and the rest within 5%, so
/// that a swapped column or a factor of 2 shows.
fn compare(device: Device, l: f64, vds: f64, vsb: f64, given: Given, held: &[&str]) -> Vec<String> {
    let bias = Bias { l: l * 1e-6, vds, vsb };
    let looked = built_tables().lookup(device, "ss", 125, &bias, given).unwrap();
    let simulated = operating_point(device, "ss", 125, l, vds, vsb, looked.vgs);
    let mut misses = Vec::new();
    for (i, name) in ALL.iter().enumerate() {
        if !held.contains(name) {
            continue;
        }
        let (table, ngspice) = (looked.values()[i], simulated[i]);
        let error = table / ngspice - 1.0;
        println!(
            "| {device} | {l} | {vds} | {vsb} | {:.4} | {name} | {table:.5e} | {ngspice:.5e} | {:+.3}% |",
            looked.vgs,
            100.0 * error
        );
        let agrees = match *name {
            "id_w" | "gm_id" => error.abs() < 0.02,
            "vth" => (table - ngspice).abs() < 0.005,
            _ => error.abs() < 0.05,
        };
        if !agrees {
            misses.push(format!(
                "{device} L = {l} um Vds = {vds} V {name}: {:+.2}%",
                100.0 * error
            ));
        }
    }
    misses
}

fn heading() {
    println!("| device | L (um) | Vds | Vsb | Vgs | quantity | table | ngspice | error |");
    println!("|---|---|---|---|---|---|---|---|---|");
}

/// Two points off the grid in Vgs, Vsb and Vds, on the grid in L, as the
/// sizer uses the tables.
#[test]
fn lookup_agrees_with_a_fresh_operating_point() {
    heading();
    let held = ["id_w", "gm_id", "vth", "vdsat", "cgg_w"];
    let mut misses = compare(Device::Nfet, 1.0, 0.6, 0.15, Given::GmId(15.0), &held);
    misses.extend(compare(Device::Pfet, 0.5, 0.75, 0.45, Given::GmId(12.0), &held));
    assert!(misses.is_empty(), "{misses:?}");
}

/// The longest length, added for the Z offset of ccii_out, off the grid
/// in Vgs, Vsb and Vds.
#[test]
fn lookup_at_eight_microns_agrees_with_a_fresh_operating_point() {
    heading();
    let held = ["id_w", "gm_id", "vth", "vdsat", "cgg_w"];
    let mut misses = compare(Device::Nfet, 8.0, 0.45, 0.15, Given::GmId(14.0), &held);
    misses.extend(compare(Device::Pfet, 8.0, 0.75, 0.45, Given::GmId(9.0), &held));
    assert!(misses.is_empty(), "{misses:?}");
}

/// The sizer reads gds at Vds = vcm, which is a table voltage.
#[test]
fn drain_conductance_agrees_on_the_drain_grid() {
    heading();
    let mut misses = compare(Device::Nfet, 1.0, 0.3, 0.15, Given::GmId(15.0), &ALL);
    misses.extend(compare(Device::Pfet, 0.5, 0.9, 0.45, Given::GmId(12.0), &ALL));
    assert!(misses.is_empty(), "{misses:?}");
}

/// Listed miss: two drain voltages cannot give gds between them.
#[test]
#[ignore = "listed miss: gds/ID between the table's two drain voltages errs by 10 to 20%"]
fn drain_conductance_between_the_drain_grid_agrees() {
    heading();
    let mut misses = compare(Device::Nfet, 1.0, 0.6, 0.15, Given::GmId(15.0), &["gds_id"]);
    misses.extend(compare(Device::Pfet, 0.5, 0.75, 0.45, Given::GmId(12.0), &["gds_id"]));
    assert!(misses.is_empty(), "{misses:?}");
}

/// Listed miss: sky130 models are binned in L, and Vth moves between the
/// table's lengths in a way that no interpolation sees.
#[test]
#[ignore = "listed miss: lengths between the table's own err by up to 14% in ID/W"]
fn lookup_between_table_lengths_agrees() {
    heading();
    let mut misses = compare(Device::Nfet, 0.7, 0.3, 0.15, Given::Vgs(0.655), &ALL);
    misses.extend(compare(Device::Pfet, 0.35, 0.9, 0.45, Given::Vgs(0.985), &ALL));
    assert!(misses.is_empty(), "{misses:?}");
}

// EDGES ON THE FIXTURE
fn fixture() -> Table {
    Table::load(&table_path(Path::new(FIXTURE), Device::Nfet, "tt", 27)).unwrap()
}

#[test]
fn every_edge_holds_just_inside_and_fails_just_past() {
    let table = fixture();
    let at = |l: f64, vds: f64, vsb: f64| Bias { l: l * 1e-6, vds, vsb };
    let vgs = Given::Vgs(0.8);
    let cases = [
        ("L low", at(0.5001, 0.3, 0.0), at(0.4999, 0.3, 0.0)),
        ("L high", at(0.9999, 0.3, 0.0), at(1.0001, 0.3, 0.0)),
        ("Vds low", at(1.0, 0.3001, 0.0), at(1.0, 0.2999, 0.0)),
        ("Vds high", at(1.0, 0.8999, 0.0), at(1.0, 0.9001, 0.0)),
        ("Vsb low", at(1.0, 0.3, 0.0001), at(1.0, 0.3, -0.0001)),
        ("Vsb high", at(1.0, 0.3, 0.5999), at(1.0, 0.3, 0.6001)),
    ];
    for (edge, inside, past) in cases {
        assert!(table.lookup(&inside, vgs).is_ok(), "{edge}: inside fails");
        let error = table.lookup(&past, vgs).unwrap_err().to_string();
        assert!(
            error.contains("outside the table") && error.contains("tt_27.tsv"),
            "{edge}: {error}"
        );
    }
    let bias = at(1.0, 0.3, 0.0);
    for (inside, past) in [(0.0001, -0.0001), (1.9799, 1.9801)] {
        assert!(table.lookup(&bias, Given::Vgs(inside)).is_ok(), "Vgs {inside}");
        assert!(table.lookup(&bias, Given::Vgs(past)).is_err(), "Vgs {past}");
    }
    let first = table.lookup(&bias, Given::Vgs(0.0)).unwrap().id_w;
    let last = table.lookup(&bias, Given::Vgs(1.98)).unwrap().id_w;
    assert!(table.lookup(&bias, Given::Density(first * 1.001)).is_ok());
    assert!(table.lookup(&bias, Given::Density(first * 0.999)).is_err());
    assert!(table.lookup(&bias, Given::Density(last * 0.999)).is_ok());
    assert!(table.lookup(&bias, Given::Density(last * 1.001)).is_err());
    let least = table.lookup(&bias, Given::Vgs(1.98)).unwrap().gm_id;
    assert!(table.lookup(&bias, Given::GmId(least * 1.001)).is_ok());
    assert!(table.lookup(&bias, Given::GmId(least * 0.999)).is_err());
}

#[test]
fn gm_id_lookup_lands_on_the_asked_value() {
    let table = fixture();
    let bias = Bias {
        l: 0.7e-6,
        vds: 0.45,
        vsb: 0.2,
    };
    let point = table.lookup(&bias, Given::GmId(15.0)).unwrap();
    assert!((point.gm_id - 15.0).abs() < 1e-6, "{}", point.gm_id);

    let on_grid = Bias {
        l: 1e-6,
        vds: 0.3,
        vsb: 0.0,
    };
    let point = table.lookup(&on_grid, Given::GmId(15.0)).unwrap();
    let again = table.lookup(&on_grid, Given::Vgs(point.vgs)).unwrap();
    assert!((again.id_w / point.id_w - 1.0).abs() < 1e-9);
    let by_density = table.lookup(&on_grid, Given::Density(point.id_w)).unwrap();
    assert!((by_density.vgs - point.vgs).abs() < 1e-6);
}

fn damaged_copy(name: &str, damage: impl Fn(&str) -> String) -> PathBuf {
    let folder = run_folder(name);
    let path = table_path(&folder, Device::Nfet, "tt", 27);
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    let text = fs::read_to_string(table_path(Path::new(FIXTURE), Device::Nfet, "tt", 27)).unwrap();
    fs::write(&path, damage(&text)).unwrap();
    folder
}

fn lookup_error(folder: &Path) -> String {
    let bias = Bias {
        l: 1e-6,
        vds: 0.3,
        vsb: 0.0,
    };
    Tables::new(folder)
        .lookup(Device::Nfet, "tt", 27, &bias, Given::Vgs(0.6))
        .unwrap_err()
        .to_string()
}

#[test]
fn missing_table_is_named() {
    let folder = run_folder("table_missing");
    let error = lookup_error(&folder);
    assert!(error.contains("nfet_01v8/tt_27.tsv"), "{error}");
}

#[test]
fn truncated_table_is_named() {
    let folder = damaged_copy("table_truncated", |text| text[..text.len() / 2].to_string());
    let error = lookup_error(&folder);
    assert!(error.contains("nfet_01v8/tt_27.tsv"), "{error}");
}

#[test]
fn garbled_number_is_named() {
    let folder = damaged_copy("table_garbled", |text| {
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        let row = lines.len() - 10;
        lines[row] = lines[row].replacen('e', "q", 1);
        lines.join("\n") + "\n"
    });
    let error = lookup_error(&folder);
    assert!(
        error.contains("nfet_01v8/tt_27.tsv") && error.contains("garbled number"),
        "{error}"
    );
}

#[test]
fn table_of_another_corner_is_refused() {
    let folder = damaged_copy("table_wrong_corner", |text| {
        text.replace("# corner = tt", "# corner = ss")
    });
    let error = lookup_error(&folder);
    assert!(error.contains("holds nfet_01v8 at ss"), "{error}");
}

// WINDOW AGAINST A HAND CALCULATION
/// Vsg of the pair at its density, and Vdsat of each sink at its density,
/// each from one ngspice operating point at sf and -40 C, give the window
/// with the tail and the swing.
#[test]
fn window_agrees_with_a_hand_calculation_at_sf_cold() {
    let design = Design::load(Path::new("designs/dpccii.toml")).unwrap();
    let mut tables = built_tables();
    let sinks = window::sinks(&mut tables, &design).unwrap();
    let corner = Corner {
        name: "sf_cold".into(),
        process: "sf".into(),
        vdd: 1.62,
        temp: -40,
    };
    let printed = window::window(&mut tables, &design, &sinks, &corner).unwrap();

    // pair: current into the source, drain held 0.9 V below it, body on the source
    let pair = &design.input_pair;
    let current = pair.density * WIDTH * 1e-6;
    let mut deck = ngspice::header("pair Vsg", "sf").unwrap();
    deck.push_str(&format!(
        ".temp -40\nibias 0 s {current}\nedrain d m s 0 1\nvm m 0 -0.9\nebody b 0 s 0 1\n"
    ));
    deck.push_str(&device_line(Device::Pfet, pair.l, nets(["d", "0", "s", "b"])));
    deck.push_str("\n.control\nop\nprint v(s)\n.endc\n.end\n");
    let values = ngspice::values(&ngspice::run(&run_folder("window_pair"), "pair", &deck).unwrap()).unwrap();
    let vsg = ngspice::figure(&values, "v(s)").unwrap();
    let swing = design.signal.swing;
    let high = 1.62 - pair.tail_vsd - vsg - swing;

    // sink: the gate servoed so that the drain sits at vcm with the sink's current
    let sink_point = |sink: &window::Sink, corner: &str, temp: i32| {
        let mut deck = ngspice::header("sink Vdsat", corner).unwrap();
        deck.push_str(&format!(
            ".temp {temp}\nidrain 0 d {}\nvref r 0 {}\negate g 0 d r 1000\n",
            sink.density * WIDTH * 1e-6,
            design.signal.vcm
        ));
        deck.push_str(&device_line(Device::Nfet, sink.l, nets(["d", "g", "0", "0"])));
        deck.push_str("\n.control\nop\n");
        deck.push_str(&print_parameters(Device::Nfet, &["vdsat", "gm", "id"]));
        deck.push_str(".endc\n.end\n");
        let folder = run_folder(&format!("window_sink_{corner}_{}_{}", sink.l, sink.gm_id));
        let values = ngspice::values(&ngspice::run(&folder, "sink", &deck).unwrap()).unwrap();
        let read = |name: &str| read_parameter(&values, Device::Nfet, name);
        (read("vdsat"), read("gm") / read("id"))
    };
    let mut vdsat: f64 = 0.0;
    for sink in &sinks {
        vdsat = vdsat.max(sink_point(sink, "sf", -40).0);
        let (_, gm_id_tt) = sink_point(sink, "tt", 27);
        println!(
            "sink at L = {} um: gm/ID at tt {gm_id_tt:.3} against {}",
            sink.l, sink.gm_id
        );
        assert!(
            (gm_id_tt / sink.gm_id - 1.0).abs() < 0.02,
            "sink gm/ID {gm_id_tt} at tt"
        );
    }
    let low = vdsat + swing;

    println!(
        "sf_cold: hand Vsg {vsg:.4} V, window {:.4} to {:.4} V",
        printed.low, printed.high
    );
    println!("hand window {low:.4} to {high:.4} V");
    assert!(
        (printed.high - high).abs() < 0.005,
        "high {} against {high}",
        printed.high
    );
    assert!((printed.low - low).abs() < 0.005, "low {} against {low}", printed.low);
}

/// The window takes the larger Vdsat of the two sinks, in either order.
#[test]
fn window_takes_the_larger_sink_vdsat_in_either_order() {
    let design = Design::load(Path::new("designs/dpccii.toml")).unwrap();
    let mut tables = Tables::new(Path::new(FIXTURE));
    let corner = Corner {
        name: "tt".into(),
        process: "tt".into(),
        vdd: 1.8,
        temp: 27,
    };
    let sink = |gm_id: f64, l: f64, tables: &mut Tables| {
        let bias = Bias {
            l: l * 1e-6,
            vds: 0.3,
            vsb: 0.0,
        };
        let density = tables
            .lookup(Device::Nfet, "tt", 27, &bias, Given::GmId(gm_id))
            .unwrap()
            .id_w;
        window::Sink { l, gm_id, density }
    };
    let strong = sink(8.0, 1.0, &mut tables);
    let weak = sink(16.0, 0.5, &mut tables);
    let alone =
        |s: window::Sink, tables: &mut Tables| window::window(tables, &design, &[s], &corner).unwrap().sink_vdsat;
    let (vdsat_strong, vdsat_weak) = (alone(strong, &mut tables), alone(weak, &mut tables));
    assert!(vdsat_strong > vdsat_weak + 0.02, "{vdsat_strong} {vdsat_weak}");
    for pair in [[strong, weak], [weak, strong]] {
        let both = window::window(&mut tables, &design, &pair, &corner).unwrap().sink_vdsat;
        assert_eq!(both, vdsat_strong);
    }
}
