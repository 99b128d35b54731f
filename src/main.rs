use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use captune_sizer::build;
use captune_sizer::design::Design;
use captune_sizer::error::Error;
use captune_sizer::gmid::{self, sweep, Bias, Given, Tables};
use captune_sizer::limits::Limits;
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

#[derive(Subcommand)]
enum Command {
    /// Write the netlist, GDS and LEF of cells (all of them by default)
    Build {
        #[arg(long, default_value = "designs/dpccii.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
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
    /// Print the window of the signal common mode at every corner
    Window {
        #[arg(long, default_value = "designs/dpccii.toml")]
        design: PathBuf,
        #[arg(long, default_value = "signoff/dpccii.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/gmid")]
        tables: PathBuf,
    },
}

fn run(arguments: Arguments) -> captune_sizer::error::Result<()> {
    match arguments.command {
        Command::Build { design, out, cells } => {
            let choices = Design::load(&design)?;
            let cells: Vec<String> = if cells.is_empty() {
                build::CELLS.iter().map(|c| c.to_string()).collect()
            } else {
                cells
            };
            let source = design.display().to_string();
            let views = cells
                .iter()
                .map(|cell| build::views(&choices, &source, cell))
                .collect::<Result<Vec<_>, _>>()?;
            for path in build::write(&out, &views)? {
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
        Command::TableReport { tables, out, run } => {
            for path in gmid::report::write(&tables, &out, &run)? {
                println!("wrote {}", path.display());
            }
            Ok(())
        }
        Command::Window { design, limits, tables } => {
            let design = Design::load(&design)?;
            let limits = Limits::load(&limits)?;
            let mut tables = Tables::new(&tables);
            let density = window::sink_density(&mut tables, &design)?;
            let windows = window::windows(&mut tables, &design, &limits)?;
            let vcm = design.signal.vcm;
            print!("{}", window::report(&windows, vcm, density));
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
