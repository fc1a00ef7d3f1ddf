pub mod mapping;
pub mod paths;

use crate::kit::Kit;
use anyhow::Result;
use clap::Subcommand;
use std::path::{Path, PathBuf};

#[derive(Subcommand, Debug)]
pub enum Check {
    /// OpenSTA arrival times on a path netlist of the written cells against one ngspice run
    Paths {
        #[arg(long)]
        corner: PathBuf,
        /// folder holding the corner's written Liberty files
        #[arg(long, default_value = "lib")]
        lib: PathBuf,
        /// report file to write
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Yosys maps a small design onto the written files of a corner
    Mapping {
        #[arg(long)]
        corner: PathBuf,
        #[arg(long, default_value = "lib")]
        lib: PathBuf,
        #[arg(long)]
        report: Option<PathBuf>,
    },
}

pub fn run(kit: &Kit, check: Check, build: &Path, jobs: Option<usize>) -> Result<()> {
    match check {
        Check::Paths { corner, lib, report } => paths::run(kit, &corner, &lib, report.as_deref(), build, jobs),
        Check::Mapping { corner, lib, report } => mapping::run(kit, &corner, &lib, report.as_deref(), build),
    }
}
