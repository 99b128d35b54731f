use std::fmt::Write;
use std::fs;
use std::path::Path;
use std::process::ExitCode;
use std::time::{Duration, Instant};

use captune_sizer::device::{self, Device, Nfet01v8};
use captune_sizer::error::{Error, Result};
use captune_sizer::gmid::{self, sweep, BULK_VOLTAGES, DRAIN_VOLTAGES, GATE_POINTS, GATE_STEP, WIDTH};
use captune_sizer::ngspice;

const BENCH: &str = "build/bench";
const QUANTITIES: [&str; 6] = ["id", "gm", "gds", "vth", "vdsat", "cgg"];
const SAVED: &str = "@m.xbench.msky130_fd_pr__nfet_01v8";

// SMALL GRID
const CORNER: &str = "tt";
const TEMP: i32 = 27;
const LENGTH: f64 = 1.0;
const DRAIN: f64 = 0.30;
const FIRST_GATE_INDEX: usize = 50; // 0.50 V on the 10 mV grid
const POINTS: usize = 50;

fn gate(point: usize) -> f64 {
    (FIRST_GATE_INDEX + point) as f64 * GATE_STEP
}

fn saved() -> String {
    QUANTITIES.iter().map(|q| format!(" {SAVED}[{q}]")).collect()
}

/// The device at the small grid's bias with its gate source at `vgs`.
fn circuit(title: &str, vgs: f64) -> Result<String> {
    let mut deck = ngspice::header(title, CORNER)?;
    writeln!(deck, ".temp {TEMP}").unwrap();
    writeln!(deck, "vdrain drain 0 {}", device::number(DRAIN)).unwrap();
    writeln!(deck, "vgate gate 0 {}", device::number(vgs)).unwrap();
    let nets: Vec<String> = ["drain", "gate", "0", "0"].iter().map(|n| n.to_string()).collect();
    let fet = Device::Nfet01v8(Nfet01v8::new(WIDTH, LENGTH, 1, 1)?);
    writeln!(deck, "{}", fet.spice_line("bench", &nets)?).unwrap();
    Ok(deck)
}

fn point_deck(vgs: f64) -> Result<String> {
    let mut deck = circuit(&format!("op at Vgs = {} V", device::number(vgs)), vgs)?;
    writeln!(deck, ".control\noption numdgt=7\nsave{}\nop", saved()).unwrap();
    for quantity in QUANTITIES {
        writeln!(deck, "let {quantity} = {SAVED}[{quantity}]").unwrap();
    }
    writeln!(deck, "print {}\n.endc\n.end", QUANTITIES.join(" ")).unwrap();
    Ok(deck)
}

fn sweep_deck() -> Result<String> {
    let mut deck = circuit("dc sweep of the small grid", gate(0))?;
    writeln!(
        deck,
        ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nsave{}",
        saved()
    )
    .unwrap();
    let (first, last) = (device::number(gate(0)), device::number(gate(POINTS - 1)));
    writeln!(deck, "dc vgate {first} {last} {}", device::number(GATE_STEP)).unwrap();
    writeln!(deck, "wrdata sweep.txt{}\n.endc\n.end", saved()).unwrap();
    Ok(deck)
}

// PER-POINT WAY
/// Drain current at each point, the wall time and the summed time of the
/// ngspice processes.
fn per_point(folder: &Path, workers: usize) -> Result<(Vec<f64>, Duration, Duration)> {
    let points: Vec<usize> = (0..POINTS).collect();
    let start = Instant::now();
    let results = ngspice::in_parallel(
        &points,
        workers,
        |&point| {
            let vgs = gate(point);
            let run_folder = folder.join(format!("vgs_{}mv", (vgs * 1000.0).round()));
            point_deck(vgs)
                .and_then(|deck| ngspice::run(&run_folder, "point", &deck))
                .and_then(|text| {
                    let values = ngspice::values(&text)?;
                    for quantity in QUANTITIES {
                        ngspice::figure(&values, quantity)?;
                    }
                    ngspice::figure(&values, "id")
                })
        },
        |_, _, _, _| {},
    );
    let wall = start.elapsed();

    let summed = results.iter().map(|(_, time)| *time).sum();
    let currents = results.into_iter().map(|(id, _)| id).collect::<Result<Vec<_>>>()?;
    Ok((currents, wall, summed))
}

// ONE-PROCESS WAY
fn one_process(folder: &Path) -> Result<(Vec<f64>, Duration)> {
    let start = Instant::now();
    ngspice::run(folder, "sweep", &sweep_deck()?)?;
    let wall = start.elapsed();

    let path = folder.join("sweep.txt");
    let text = fs::read_to_string(&path).map_err(|e| Error::io(&path, e))?;
    let mut currents = Vec::new();
    for (row, line) in text.lines().skip(1).enumerate() {
        let fields: Vec<f64> = line
            .split_whitespace()
            .map(|field| field.parse::<f64>().ok().filter(|v| v.is_finite()))
            .collect::<Option<Vec<_>>>()
            .ok_or_else(|| Error::io(&path, format!("row {}: garbled number", row + 1)))?;
        if fields.len() != 1 + QUANTITIES.len() {
            return Err(Error::io(&path, format!("row {}: {} fields", row + 1, fields.len())));
        }
        if (fields[0] - gate(row)).abs() > 1e-6 {
            return Err(Error::io(
                &path,
                format!("row {}: Vgs = {} V, not {} V", row + 1, fields[0], gate(row)),
            ));
        }
        currents.push(fields[1]);
    }
    if currents.len() != POINTS {
        return Err(Error::io(&path, format!("{} rows, not {POINTS}", currents.len())));
    }
    Ok((currents, wall))
}

// BENCH
fn run() -> Result<()> {
    let bench = Path::new(BENCH);
    if bench.exists() {
        fs::remove_dir_all(bench).map_err(|e| Error::io(bench, e))?;
    }
    fs::create_dir_all(bench).map_err(|e| Error::io(bench, e))?;
    let cores = std::thread::available_parallelism()
        .map_err(|e| Error::Design(format!("core count unknown: {e}")))?
        .get();

    let grid = sweep::Grid::default();
    let start = Instant::now();
    sweep::build(&grid, &bench.join("tables"), &bench.join("runs"), cores, &|line| {
        eprintln!("{line}")
    })?;
    let build_wall = start.elapsed().as_secs_f64();
    let grid_points = gmid::Device::ALL.len()
        * grid.corners.len()
        * grid.temps.len()
        * grid.lengths.len()
        * GATE_POINTS
        * DRAIN_VOLTAGES.len()
        * BULK_VOLTAGES.len();

    eprintln!("per-point way: {POINTS} ngspice runs, {cores} at once");
    let (point_currents, point_wall, point_summed) = per_point(&bench.join("points"), cores)?;
    eprintln!("one-process way: one dc sweep of {POINTS} points");
    let (sweep_currents, sweep_wall) = one_process(&bench.join("sweep"))?;

    for (point, (a, b)) in point_currents.iter().zip(&sweep_currents).enumerate() {
        if !((a - b).abs() <= 1e-3 * b.abs()) {
            return Err(Error::Design(format!(
                "drain current at Vgs = {} V is {a:e} A by op and {b:e} A by dc sweep",
                device::number(gate(point))
            )));
        }
    }

    let point_wall = point_wall.as_secs_f64();
    let point_summed = point_summed.as_secs_f64();
    let sweep_wall = sweep_wall.as_secs_f64();
    let per_point_seconds = point_summed / POINTS as f64;
    let extrapolated = per_point_seconds * grid_points as f64 / cores as f64;
    let rows = [
        ("cores used".to_string(), format!("{cores}")),
        ("full build wall time".to_string(), format!("{build_wall:.1} s")),
        ("full grid points".to_string(), format!("{grid_points}")),
        (
            format!("per-point way, {POINTS} points wall"),
            format!("{point_wall:.1} s"),
        ),
        (
            format!("per-point way, {POINTS} points summed"),
            format!("{point_summed:.1} s"),
        ),
        (
            "per-point way, seconds per point".to_string(),
            format!("{per_point_seconds:.2} s"),
        ),
        (
            format!("one-process way, {POINTS} points wall"),
            format!("{sweep_wall:.1} s"),
        ),
        (
            "per-point way on the full grid".to_string(),
            format!("{extrapolated:.0} s"),
        ),
        (
            "full grid, per-point / full build".to_string(),
            format!("{:.0}", extrapolated / build_wall),
        ),
        (
            format!("{POINTS} points, per-point / one-process"),
            format!("{:.1}", point_wall / sweep_wall),
        ),
    ];
    for (label, value) in rows {
        println!("{label:<40}{value:>12}");
    }
    Ok(())
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("table_speed: {error}");
            ExitCode::FAILURE
        }
    }
}
