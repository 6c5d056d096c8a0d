// ============================================================================
// main.rs : detox command line
// ============================================================================

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand, ValueEnum};

use detox::library::{self, Writer};
use detox::tech::{self, Rules, Template};

#[derive(Parser)]
#[command(name = "detox", about = "Thick-oxide row cells for IHP SG13G2")]
struct Arguments {
    #[command(subcommand)]
    command: Command,
}

#[derive(Clone, Copy, ValueEnum)]
enum WriterName {
    Gds21,
    Klayout,
}

#[derive(Subcommand)]
enum Command {
    /// Print the row template and the rules it comes from
    Template {
        /// Write the table as reStructuredText
        #[arg(long)]
        rst: bool,
    },
    /// Generate cells from cells/*.spice into build/
    Cells {
        /// Comma-separated cell names, short or with the detox_ prefix
        #[arg(long, value_delimiter = ',')]
        only: Vec<String>,
        #[arg(long, value_enum, default_value = "gds21")]
        writer: WriterName,
        #[arg(long, default_value = "build")]
        out: PathBuf,
        #[arg(long, default_value = "cells")]
        cells: PathBuf,
        /// Rip-up and reroute passes before a cell is refused
        #[arg(long, default_value_t = detox::route::ITERATIONS, value_parser = clap::value_parser!(usize))]
        iterations: usize,
    },
    /// Characterise the extracted cells into Liberty and Verilog
    Char {
        /// Corners by the start of their names in the limits file, such as typ,slow
        #[arg(long, value_delimiter = ',', required = true)]
        corner: Vec<String>,
        /// Comma-separated cell names, short or with the detox_ prefix
        #[arg(long, value_delimiter = ',')]
        only: Vec<String>,
        #[arg(long, default_value = "build")]
        out: PathBuf,
        #[arg(long, default_value = "cells")]
        cells: PathBuf,
        #[arg(long, default_value = detox::corner::LIMITS)]
        limits: PathBuf,
    },
    /// Write the kit's io library as SPICE from its CDL
    IoNetlist {
        /// Default: the kit's sg13g2_io CDL under PDK_ROOT
        #[arg(long)]
        cdl: Option<PathBuf>,
        #[arg(long, default_value = detox::cdl::NETLIST)]
        out: PathBuf,
    },
    /// Explain from its last routing state why a cell did not route
    Why {
        /// Cell name, short or with the detox_ prefix
        cell: String,
        /// The folder that `detox cells --out` wrote
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
}

fn run(arguments: Arguments) -> Result<(), String> {
    match arguments.command {
        Command::Template { rst } => {
            let template = Template::derive(&Rules::from_pdk_root()?)?;
            if rst {
                print!("{}", tech::table_rst(&template));
            } else {
                print!("{}", tech::table_text(&template));
            }
        }
        Command::Cells { only, writer, out, cells, iterations } => {
            let writer = match writer {
                WriterName::Gds21 => Writer::Gds21,
                WriterName::Klayout => Writer::Klayout,
            };
            if iterations == 0 {
                return Err("--iterations must be at least 1".to_string());
            }
            let outcome = library::build_with(&cells, &out, &only, writer, iterations)?;
            for cell in &outcome.built {
                println!("{}", library::report_line(cell));
            }
            if !outcome.refused.is_empty() {
                for (_, reason) in &outcome.refused {
                    eprintln!("detox: {reason}");
                }
                let names: Vec<&str> = outcome.refused.iter().map(|(name, _)| name.as_str()).collect();
                return Err(format!("{} refused: {}", detox::why::plural(names.len(), "cell"), names.join(", ")));
            }
        }
        Command::Char { corner, only, out, cells, limits } => {
            detox::char::run(&detox::char::Request { out, cells, limits, corners: corner, only })?;
        }
        Command::IoNetlist { cdl, out } => {
            let cdl = match cdl {
                Some(path) => path,
                None => PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set; give --cdl".to_string())?).join(detox::cdl::KIT_CDL),
            };
            let library = detox::cdl::write(&cdl, &out)?;
            println!(
                "{}: {} subcircuits, {} devices and {} calls in {}",
                cdl.display(),
                library.subckts.len(),
                library.devices(),
                library.calls(),
                out.display()
            );
        }
        Command::Why { cell, out } => print!("{}", library::why(&out, &cell)?),
    }
    Ok(())
}

fn main() -> ExitCode {
    match run(Arguments::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("detox: {message}");
            ExitCode::FAILURE
        }
    }
}
