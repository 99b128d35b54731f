use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use captune_sizer::build;
use captune_sizer::characterisation;
use captune_sizer::design::Design;
use captune_sizer::error::Error;
use captune_sizer::gmid::passives::Passives;
use captune_sizer::gmid::{self, sweep, Bias, Given, Tables};
use captune_sizer::layout;
use captune_sizer::limits::Limits;
use captune_sizer::sizing::{self, Sizing};
use captune_sizer::window;

#[derive(Parser)]
#[command(
    name = "captune_sizer",
    about = "Sizer and layout generator for the DPCCII channel filter on sky130A"
)]
struct Arguments {
    #[command(subcommand)]
    command: Command,
}

/// The design file, the sign-off configuration with the locked limits that
/// it includes, and the tables that sizing reads.
#[derive(Args)]
struct Sources {
    #[arg(long, default_value = "designs/dpccii.toml")]
    design: PathBuf,
    /// Its includes are paths from the working folder, as in signoff
    #[arg(long, default_value = "signoff/dpccii.toml")]
    configuration: PathBuf,
    #[arg(long, default_value = "build/gmid")]
    tables: PathBuf,
}

#[derive(Subcommand)]
enum Command {
    /// Size the block and write the netlist of every cell
    Size {
        #[command(flatten)]
        sources: Sources,
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Folder for the sizing report; none is written without it
        #[arg(long, requires = "run")]
        report: Option<PathBuf>,
        /// The run that the report names, as "commit abc1234 of 2026-12-22"
        #[arg(long)]
        run: Option<String>,
        /// Record of bench runs and design attempts that the report copies
        #[arg(long)]
        record: Option<PathBuf>,
        /// Output devices of ccii_in as SINK_L,SOURCE_L,QUIESCENT (um, um, A),
        /// for a study of one point in place of the search
        #[arg(long, value_delimiter = ',')]
        output: Option<Vec<f64>>,
    },
    /// Hold an ngspice operating point of the sized block against the predictions
    Predictions {
        #[command(flatten)]
        sources: Sources,
        #[arg(long, default_value = "build/netlist/dpccii.spice")]
        netlist: PathBuf,
        #[arg(long, default_value = "build/runs/predictions")]
        runs: PathBuf,
    },
    /// Write the netlist, GDS and LEF of drawn cells (all of them by default)
    Build {
        #[command(flatten)]
        sources: Sources,
        #[arg(long, default_value = "build")]
        out: PathBuf,
        cells: Vec<String>,
    },
    /// Check the guard rings and the row dummies in the GDS of drawn cells (all of them by default)
    LayoutCheck {
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
        cells: Vec<String>,
    },
    /// Sweep nfet_01v8 and pfet_01v8 in ngspice and write the gm/ID tables
    Tables {
        #[arg(long, default_value = "build/gmid")]
        out: PathBuf,
        /// Run folders, one for each corner and temperature
        #[arg(long, default_value = "build/runs/gmid")]
        runs: PathBuf,
        #[arg(long, value_delimiter = ',')]
        corners: Option<Vec<String>>,
        #[arg(long, value_delimiter = ',', allow_negative_numbers = true)]
        temps: Option<Vec<i32>>,
        /// Channel lengths in um
        #[arg(long, value_delimiter = ',')]
        lengths: Option<Vec<f64>>,
        /// ngspice processes at once; all cores by default
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Print every tabled quantity of a device at one bias, in SI units
    Lookup {
        #[arg(long, default_value = "build/gmid")]
        tables: PathBuf,
        #[arg(long)]
        device: String,
        #[arg(long)]
        corner: String,
        #[arg(long, allow_negative_numbers = true)]
        temp: i32,
        /// Channel length in um
        #[arg(long)]
        l: f64,
        #[arg(long)]
        vds: f64,
        #[arg(long)]
        vsb: f64,
        #[arg(long, group = "gate", required = true)]
        vgs: Option<f64>,
        #[arg(long, group = "gate")]
        gmid: Option<f64>,
        /// Drain current per width in A/m, which is uA/um
        #[arg(long, group = "gate")]
        density: Option<f64>,
    },
    /// Write the note on the gm/ID tables with its images
    TableReport {
        #[arg(long, default_value = "build/gmid")]
        tables: PathBuf,
        #[arg(long, default_value = "reports")]
        out: PathBuf,
        /// The run that the note names, as "commit abc1234 of 2026-12-22"
        #[arg(long)]
        run: String,
    },
    /// Write the characterisation note from a signoff run over the grid
    Characterisation {
        /// The run's spec folder, with values.csv and a folder per bench
        #[arg(long, default_value = "build/signoff/characterisation/spec")]
        spec: PathBuf,
        /// Files whose [[spec]] rows the note reports
        #[arg(long, default_values = ["signoff/dpccii.limits.toml", "signoff/dpccii.toml"])]
        rows: Vec<PathBuf>,
        /// A row that the run cannot measure, as ROW=reason
        #[arg(long)]
        not_measured: Vec<String>,
        /// The extracted ladder's division run at tt
        #[arg(long, default_value = "build/signoff/characterisation/spec/cdn_division/tt/run.log")]
        ladder: PathBuf,
        #[arg(long)]
        cores: usize,
        /// Wall time of the run, s
        #[arg(long)]
        wall: f64,
        #[arg(long)]
        run: String,
        #[arg(long, default_value = "reports")]
        out: PathBuf,
    },
    /// Print the window of the signal common mode at every corner
    Window {
        #[command(flatten)]
        sources: Sources,
    },
}

/// The sized design with the limits and passives that it was sized from.
fn size(sources: &Sources) -> captune_sizer::error::Result<(Sizing, Limits, Passives)> {
    size_output(sources, None)
}

/// The same with the output devices of ccii_in at a given sizing.
fn size_output(sources: &Sources, output: Option<&[f64]>) -> captune_sizer::error::Result<(Sizing, Limits, Passives)> {
    let design = Design::load(&sources.design)?;
    let limits = Limits::load(&sources.configuration)?;
    let passives = Passives::load(&gmid::passives::path(&sources.tables))?;
    let mut tables = Tables::new(&sources.tables);
    let sizing = match output {
        None => sizing::size(&design, &limits, &mut tables, &passives)?,
        Some(&[sink_l, source_l, quiescent]) => {
            let output = design.ccii_in.output_at(sink_l, source_l, quiescent);
            sizing::size_at(&design, &limits, &mut tables, &passives, &output)?
        }
        Some(values) => {
            return Err(Error::Design(format!(
                "--output takes SINK_L,SOURCE_L,QUIESCENT, not {values:?}"
            )))
        }
    };
    Ok((sizing, limits, passives))
}

fn run(arguments: Arguments) -> captune_sizer::error::Result<()> {
    match arguments.command {
        Command::Size {
            sources,
            out,
            report,
            run,
            record,
            output,
        } => {
            let (sizing, limits, passives) = size_output(&sources, output.as_deref())?;
            let source = sources.design.display().to_string();
            // The netlist of every cell, for studies, which build writes again with the layouts
            let netlists = build::CELLS
                .iter()
                .map(|cell| Ok((cell.name.to_string(), build::netlist(&sizing, &source, cell.name)?)))
                .collect::<captune_sizer::error::Result<Vec<_>>>()?;
            let report_text = match (&report, &run) {
                (Some(_), Some(run)) => {
                    let mut tables = Tables::new(&sources.tables);
                    let mut text = sizing::report::text(&mut tables, &passives, &sizing, &limits, run)?;
                    if let Some(path) = &record {
                        let record = std::fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
                        let section = format!("## Bench runs and attempts\n\n{}\n\n", record.trim());
                        let end = text.rfind("This note was generated").unwrap_or(text.len());
                        text.insert_str(end, &section);
                    }
                    Some(text)
                }
                _ => None,
            };
            for path in build::write(&out, &[], &netlists)? {
                println!("wrote {}", path.display());
            }
            if let (Some(folder), Some(text)) = (report, report_text) {
                for path in sizing::report::write(&folder, &text)? {
                    println!("wrote {}", path.display());
                }
            }
            Ok(())
        }
        Command::Predictions { sources, netlist, runs } => {
            let (sizing, _, _) = size(&sources)?;
            let netlist = std::fs::canonicalize(&netlist).map_err(|e| Error::io(&netlist, e))?;
            let lines = sizing::check::run(&sizing, &netlist, &runs)?;
            print!("{}", sizing::check::table(&lines));
            let misses = lines.iter().filter(|l| !l.holds()).count();
            let worst = lines.iter().map(|l| l.error().abs()).fold(0.0, f64::max);
            println!("{} quantities, largest error {:.1}%", lines.len(), 100.0 * worst);
            if misses == 0 {
                Ok(())
            } else {
                Err(Error::Design(format!(
                    "{misses} predictions miss the operating point by more than {:.0}%",
                    100.0 * sizing::check::BOUND
                )))
            }
        }
        Command::Build { sources, out, cells } => {
            let cells: Vec<String> = if cells.is_empty() {
                build::drawn().map(|c| c.name.to_string()).collect()
            } else {
                cells
            };
            for cell in &cells {
                build::drawing(cell)?;
            }
            let (sizing, _, _) = size(&sources)?;
            let source = sources.design.display().to_string();
            let views = cells
                .iter()
                .map(|cell| build::views(&sizing, &source, cell))
                .collect::<Result<Vec<_>, _>>()?;
            for path in build::write(&out, &views, &[])? {
                println!("wrote {}", path.display());
            }
            for view in &views {
                let area = view.layout.bounding_box(&view.cell)?.area_um2();
                println!(
                    "{}: {} devices, {:.1} um2",
                    view.cell,
                    view.circuit.instances.len(),
                    area
                );
            }
            Ok(())
        }
        Command::LayoutCheck { gds, cells } => {
            let cells: Vec<String> = if cells.is_empty() {
                build::drawn().map(|c| c.name.to_string()).collect()
            } else {
                cells
            };
            let mut failed = 0;
            for cell in &cells {
                build::drawing(cell)?;
                match layout::check::check(&gds.join(format!("{cell}.gds")), cell) {
                    Ok(report) if report.faults.is_empty() => println!(
                        "{cell}: {} transistors in {} rows, each in a closed ring of its kind, every row ends in dummies, and each of {} unit pairs is common-centroid",
                        report.transistors, report.rows, report.pairs
                    ),
                    Ok(report) => {
                        for fault in &report.faults {
                            println!("{fault}");
                        }
                        failed += 1;
                    }
                    Err(error) => {
                        println!("{cell}: not checked: {error}");
                        failed += 1;
                    }
                }
            }
            if failed == 0 {
                Ok(())
            } else {
                Err(Error::Layout(format!(
                    "{failed} of {} cells fail the layout check",
                    cells.len()
                )))
            }
        }
        Command::Tables {
            out,
            runs,
            corners,
            temps,
            lengths,
            jobs,
        } => {
            let default = sweep::Grid::default();
            let grid = sweep::Grid {
                corners: corners.unwrap_or(default.corners),
                temps: temps.unwrap_or(default.temps),
                lengths: lengths.unwrap_or(default.lengths),
            };
            let workers = jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
            println!(
                "tables: {} runs, {workers} at once",
                grid.corners.len() * grid.temps.len()
            );
            let start = std::time::Instant::now();
            let written = sweep::build(&grid, &out, &runs, workers, &|line| println!("{line}"))?;
            println!(
                "tables: {} files in {} in {:.1} s",
                written.len(),
                out.display(),
                start.elapsed().as_secs_f64()
            );
            let passives = gmid::passives::build(&out, &runs, workers, &|line| println!("{line}"))?;
            println!("tables: passives in {}", passives.display());
            Ok(())
        }
        Command::Lookup {
            tables,
            device,
            corner,
            temp,
            l,
            vds,
            vsb,
            vgs,
            gmid,
            density,
        } => {
            let given = match (vgs, gmid, density) {
                (Some(vgs), _, _) => Given::Vgs(vgs),
                (_, Some(gm_id), _) => Given::GmId(gm_id),
                (_, _, Some(density)) => Given::Density(density),
                _ => unreachable!("clap requires one of --vgs, --gmid and --density"),
            };
            let bias = Bias { l: l * 1e-6, vds, vsb };
            let point = Tables::new(&tables).lookup(gmid::Device::parse(&device)?, &corner, temp, &bias, given)?;
            for (name, value) in point.named() {
                println!("{name} = {value:.6e}");
            }
            Ok(())
        }
        Command::Characterisation {
            spec,
            rows,
            not_measured,
            ladder,
            cores,
            wall,
            run,
            out,
        } => {
            let values = characterisation::load_values(&spec.join("values.csv"))?;
            let rows = characterisation::load_rows(&rows)?;
            let not_measured = not_measured
                .iter()
                .map(|entry| {
                    entry
                        .split_once('=')
                        .map(|(row, reason)| (row.to_string(), reason.to_string()))
                        .ok_or_else(|| Error::Design(format!("--not-measured '{entry}' is not ROW=reason")))
                })
                .collect::<captune_sizer::error::Result<Vec<_>>>()?;
            let ladder = characterisation::ladder_alpha(&ladder)?;
            let times = characterisation::bench_times(&spec)?;
            let inputs = characterisation::Inputs {
                values: &values,
                rows: &rows,
                not_measured: &not_measured,
                ladder: &ladder,
                times: &times,
                cores,
                wall,
                run: &run,
            };
            for path in characterisation::write(&inputs, &out)? {
                println!("wrote {}", path.display());
            }
            Ok(())
        }
        Command::TableReport { tables, out, run } => {
            for path in gmid::report::write(&tables, &out, &run)? {
                println!("wrote {}", path.display());
            }
            Ok(())
        }
        Command::Window { sources } => {
            let design = Design::load(&sources.design)?;
            let limits = Limits::load(&sources.configuration)?;
            let mut tables = Tables::new(&sources.tables);
            let sinks = window::sinks(&mut tables, &design)?;
            let windows = window::windows(&mut tables, &design, &limits)?;
            let vcm = design.signal.vcm;
            print!("{}", window::report(&windows, vcm, &sinks));
            let outside: Vec<&str> = windows
                .iter()
                .filter(|w| !w.holds(vcm))
                .map(|w| w.corner.name.as_str())
                .collect();
            if outside.is_empty() {
                Ok(())
            } else {
                Err(Error::Design(format!(
                    "vcm = {vcm} V falls outside the window at {}",
                    outside.join(", ")
                )))
            }
        }
    }
}

fn main() -> ExitCode {
    match run(Arguments::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("captune_sizer: {error}");
            ExitCode::FAILURE
        }
    }
}
