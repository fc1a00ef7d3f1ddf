pub mod behaviour;
pub mod capacitance;
pub mod constraints;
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
        #[arg(long, default_value = "cells/all.list")]
        cells: PathBuf,
        /// points a table
        #[arg(long, default_value_t = 3)]
        points: usize,
    },
    /// every constraint table at its middle grid point, at the written limit plus and minus 1 ps
    Constraints {
        #[command(flatten)]
        target: Target,
        #[arg(long, default_value = "cells/all.list")]
        cells: PathBuf,
        /// largest time step in ps (default: the search decks' own)
        #[arg(long, default_value_t = constraints::TIME_STEP * 1e12)]
        max_step_ps: f64,
    },
    /// Yosys maps a small design onto the written files of a corner and proves it equal on the cells' Liberty behaviour
    Mapping {
        #[command(flatten)]
        target: Target,
    },
    /// pin capacitance of every input by a resistor-driven step, against the written values
    Capacitance {
        #[command(flatten)]
        target: Target,
        #[arg(long, default_value = "cells/all.list")]
        cells: PathBuf,
        /// folder that receives CORNER/CELL.lib with the effective capacitances
        #[arg(long)]
        effective: Option<PathBuf>,
        /// ohms between the step and the pin
        #[arg(long, default_value_t = capacitance::OHMS)]
        ohms: f64,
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
        Check::Mapping { target: t } => mapping::run(kit, &t.corner, &t.lib, t.report.as_deref(), build, jobs),
        Check::Capacitance { target: t, cells, effective, ohms } => {
            let options = capacitance::Options { cells: &cells, lib: &t.lib, report: t.report.as_deref(), effective: effective.as_deref(), ohms };
            capacitance::run(kit, &t.corner, options, build, jobs)
        }
        Check::Constraints { target: t, cells, max_step_ps } => constraints::run(kit, &t.corner, &cells, &t.lib, t.report.as_deref(), build, jobs, max_step_ps * 1e-12),
        Check::Power { target: t, cells } => power::run(kit, &t.corner, &t.lib, cells.as_deref(), t.report.as_deref(), build, jobs),
    }
}
