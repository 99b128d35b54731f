use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use captune_sizer::build;
use captune_sizer::design::Design;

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
