pub mod mapping;
pub mod paths;
pub mod power;
pub mod unseen;

use crate::kit::Kit;
use anyhow::Result;
use clap::{Args, Subcommand};
use std::path::{Path, PathBuf};

/// What every check reads and writes.
#[derive(Args, Debug)]
pub struct Target {
    #[arg(long)]
    corner: PathBuf,
    /// folder holding CORNER/CELL.lib
    #[arg(long, default_value = "lib")]
    lib: PathBuf,
    /// report file to write
    #[arg(long)]
    report: Option<PathBuf>,
}

#[derive(Subcommand, Debug)]
pub enum Check {
    /// OpenSTA arrival times on a path netlist of the written cells against one ngspice run
    Paths {
        #[command(flatten)]
        target: Target,
    },
    /// delay, slew and constraint tables at fixed-seed points off their grids, against fresh runs
    Unseen {
        #[command(flatten)]
        target: Target,
        #[arg(long, default_value = "cells/first.list")]
        cells: PathBuf,
        /// points a table
        #[arg(long, default_value_t = 3)]
        points: usize,
    },
    /// Yosys maps a small design onto the written files of a corner
    Mapping {
        #[command(flatten)]
        target: Target,
    },
    /// internal energy and leakage of the written Liberty against second simulations
    Power {
        #[command(flatten)]
        target: Target,
        /// cell list (default: every Liberty file of the corner)
        #[arg(long)]
        cells: Option<PathBuf>,
    },
}

pub fn run(kit: &Kit, check: Check, build: &Path, jobs: Option<usize>) -> Result<()> {
    match check {
        Check::Paths { target: t } => paths::run(kit, &t.corner, &t.lib, t.report.as_deref(), build, jobs),
        Check::Unseen { target: t, cells, points } => unseen::run(kit, &t.corner, &cells, &t.lib, t.report.as_deref(), build, jobs, points),
        Check::Mapping { target: t } => mapping::run(kit, &t.corner, &t.lib, t.report.as_deref(), build),
        Check::Power { target: t, cells } => power::run(kit, &t.corner, &t.lib, cells.as_deref(), t.report.as_deref(), build, jobs),
    }
}
