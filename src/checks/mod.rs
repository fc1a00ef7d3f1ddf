pub mod mapping;
pub mod paths;
pub mod unseen;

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
    /// delay, slew and constraint tables at fixed-seed points off their grids, against fresh runs
    Unseen {
        #[arg(long)]
        corner: PathBuf,
        #[arg(long, default_value = "cells/first.list")]
        cells: PathBuf,
        #[arg(long, default_value = "lib")]
        lib: PathBuf,
        #[arg(long)]
        report: Option<PathBuf>,
        /// points a table
        #[arg(long, default_value_t = 3)]
        points: usize,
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
        Check::Unseen { corner, cells, lib, report, points } => unseen::run(kit, &corner, &cells, &lib, report.as_deref(), build, jobs, points),
        Check::Mapping { corner, lib, report } => mapping::run(kit, &corner, &lib, report.as_deref(), build),
    }
}
