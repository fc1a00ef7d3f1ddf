use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};
use nejit::cells::{self, bench::Bench, gate};
use nejit::corner::Corner;
use nejit::kit::{read_cell_list, Kit};
use nejit::liberty;
use nejit::pool::{Pool, PoolConfig};
use std::path::{Path, PathBuf};
use std::time::{Duration, Instant};

#[derive(Parser)]
#[command(name = "nejit", about = "Characterises IHP SG13G2 cells at hot, cold and drooped corners")]
struct Cli {
    /// ngspice processes at once (default: the number of cores)
    #[arg(short = 'j', long, global = true)]
    jobs: Option<usize>,
    /// folder for run folders and the cache
    #[arg(long, global = true, default_value = "build")]
    build: PathBuf,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// characterise cells at one corner and write their Liberty
    Characterise {
        #[arg(long)]
        corner: PathBuf,
        #[arg(long, default_value = "cells/all.list")]
        cells: PathBuf,
        /// folder that receives CORNER/CELL.lib
        #[arg(long, default_value = "lib")]
        out: PathBuf,
        /// keep the starting grids, without refinement
        #[arg(long)]
        no_refine: bool,
        /// simulate afresh exactly the index points of the libraries in this
        /// folder (DIR/CORNER/CELL.lib), without refinement
        #[arg(long)]
        index_from: Option<PathBuf>,
        /// short report of what was run and written
        #[arg(long)]
        report: Option<PathBuf>,
        /// with --index-from: simulate afresh only the corners and middle of
        /// each table (or with `middle`, its middle point alone) and keep the
        /// committed values elsewhere
        #[arg(long, requires = "index_from", num_args = 0..=1, default_missing_value = "corners", value_enum)]
        subset: Option<SubsetPoints>,
        /// pending list on which a left-out cell's row is renewed, and a
        /// written cell's row removed
        #[arg(long)]
        pending: Option<PathBuf>,
    },
    /// every cell of a list at every ready corner file of a folder
    Run {
        #[arg(long, default_value = "corners")]
        corners: PathBuf,
        #[arg(long, default_value = "cells/all.list")]
        cells: PathBuf,
        #[arg(long, default_value = "lib")]
        out: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// folder that receives run.txt and characterise_run_CORNER.txt
        #[arg(long, default_value = "reports")]
        reports: PathBuf,
        /// as for characterise
        #[arg(long)]
        index_from: Option<PathBuf>,
        /// as for characterise
        #[arg(long, requires = "index_from", num_args = 0..=1, default_missing_value = "corners", value_enum)]
        subset: Option<SubsetPoints>,
    },
    /// own accuracy checks on written Liberty
    Check {
        #[command(subcommand)]
        check: nejit::checks::Check,
    },
    /// OpenSTA runs of the written Liberty
    Sta {
        #[command(subcommand)]
        sta: nejit::sta::Sta,
    },
}

#[derive(Clone, Copy, clap::ValueEnum)]
enum SubsetPoints {
    Corners,
    Middle,
}

impl From<SubsetPoints> for cells::Subset {
    fn from(points: SubsetPoints) -> cells::Subset {
        match points {
            SubsetPoints::Corners => cells::Subset::CornersAndMiddle,
            SubsetPoints::Middle => cells::Subset::Middle,
        }
    }
}

fn pool(build: &Path, jobs: Option<usize>) -> Result<Pool> {
    let workers = nejit::pool::workers(jobs)?;
    let mut config = PoolConfig::new(build, workers, Duration::from_secs(1800));
    // nothing after a failed job can be written, so the other tables stop early
    config.stop_after_failure = true;
    config.progress = true;
    Pool::new(config)
}

/// Prints a line and keeps it for the report.
macro_rules! say {
    ($log:expr, $($arg:tt)*) => {{
        let line = format!($($arg)*);
        println!("{line}");
        $log.push_str(&line);
        $log.push('\n');
    }};
}

struct Options<'a> {
    refine: bool,
    index_from: Option<&'a Path>,
    subset: Option<cells::Subset>,
    report: Option<&'a Path>,
    pending: Option<&'a Path>,
}

/// Characterises the cells of a list at one corner, and returns a line for
/// each cell left out of the written library.
fn characterise(kit: &Kit, pool: &Pool, corner_file: &Path, cell_list: &Path, out: &Path, options: Options) -> Result<Vec<String>> {
    let Options { refine, index_from, subset, report, pending } = options;
    if let Some(list) = pending {
        if !list.is_file() {
            bail!("pending list {} is missing", list.display());
        }
    }
    let before = pool.stats();
    let mut log = String::new();
    say!(log, "# made by: {}", nejit::report::command_line());
    let corner = Corner::load(corner_file, kit)?;
    say!(log, "# corner {} ({} V, {} C), model sections {}", corner.name, corner.vdd, corner.temperature, corner.sections());
    if let Some(caveat) = corner.caveat() {
        say!(log, "# {caveat}");
    }
    let subcircuits = kit.subcircuits()?;
    let cells = read_cell_list(cell_list, &nejit::description::known(Path::new("."))?, &subcircuits)?;
    let folder = out.join(&corner.name);
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make the output folder {}", folder.display()))?;
    let mut left_out = Vec::new();
    for cell in cells {
        let started = Instant::now();
        let cpu_before = pool.stats().cpu_seconds;
        let records_before = pool.records().len();
        let bench = Bench::new(kit, &corner, pool, Path::new("."), &cell)?;
        let committed = match index_from {
            Some(folder) => {
                let path = folder.join(&corner.name).join(format!("{cell}.lib"));
                Some(liberty::read_file(&path)?)
            }
            None => None,
        };
        let committed_cell = match &committed {
            Some(library) => Some(
                library
                    .children("cell")
                    .find(|c| c.args.first() == Some(&cell))
                    .with_context(|| format!("{cell} is not in its library under {}", index_from.unwrap_or(Path::new("")).display()))?,
            ),
            None => None,
        };
        let refine = refine && committed_cell.is_none();
        let result = cells::characterise(&bench, refine, committed_cell, subset).with_context(|| format!("characterising {cell} at {}", corner.name))?;
        let seconds = started.elapsed().as_secs_f64();
        let cpu = pool.stats().cpu_seconds - cpu_before;
        say!(log, "{cell} {}: {} table points evaluated in {seconds:.0} s, {cpu:.0} s of ngspice CPU", corner.name, result.simulated);
        for (arc, kept, dropped) in &result.side_states {
            say!(log, "  side states of {arc}: kept {}, not switching {}", kept.join(", "), if dropped.is_empty() { "none".into() } else { dropped.join(", ") });
        }
        for note in &result.notes {
            say!(log, "  {note}");
        }
        say!(log, "  cost by arc kind (ngspice CPU and transients of the decks run for the cell; a cached deck counts its transients and no CPU):");
        for line in nejit::report::cost_lines(&result.costs, &pool.records()[records_before..])? {
            say!(log, "    {line}");
        }
        // centres left between the centre bound and the unseen-point bound when
        // refinement reached its cap are listed; one past the gate's bound leaves the cell out
        for miss in &result.misses {
            let verdict = if nejit::checks::unseen::within(miss.estimated, miss.simulated) { "within 5 % or 2 ps" } else { "past 5 % or 2 ps" };
            say!(
                log,
                "  centre miss {cell} {} {}: at {} the table is {:+.2} % ({:+.2} ps) from ngspice, {verdict}",
                corner.name,
                miss.table,
                miss.at(),
                miss.error_pct(),
                (miss.estimated - miss.simulated) * 1e12
            );
        }
        for failure in &result.failures {
            say!(log, "  search failed {cell} {}: {failure}", corner.name);
        }
        let written = || liberty::write_cell_library(kit, &corner, &bench.description, &result);
        match gate::settle(&cell, &corner.name, &folder, pending, &result.misses, &result.failures, written)? {
            None => say!(log, "  wrote {}", folder.join(format!("{cell}.lib")).display()),
            Some(reason) => {
                say!(log, "  {cell} {reason}");
                if let Some(list) = pending {
                    say!(log, "  {} renewed in {}", nejit::pending::cell_key(&cell, &corner.name), list.display());
                }
                left_out.push(format!("{cell} at {} {reason}", corner.name));
            }
        }
    }
    let stats = pool.stats().since(&before);
    say!(
        log,
        "ngspice: {} ran, {} cached, {} merged, {} failed, {:.1} CPU s",
        stats.ran, stats.cached, stats.merged, stats.failed, stats.cpu_seconds
    );
    nejit::report::write(&log, report)?;
    Ok(left_out)
}

/// Stops a run started outside the project root, which holds the cell
/// descriptions and decks every run reads by relative path.
fn project_root() -> Result<()> {
    let lacking: Vec<&str> = ["cells", "corners"].into_iter().filter(|folder| !Path::new(folder).is_dir()).collect();
    if !lacking.is_empty() {
        let here = std::env::current_dir().map(|path| path.display().to_string()).unwrap_or_else(|_| ".".to_string());
        bail!("{here} holds no {}/ folder: run nejit from the project root, the folder that holds cells/ and corners/", lacking.join("/ or "));
    }
    Ok(())
}

/// An output folder that exists as a file is named before any work starts.
fn output_folder(out: &Path) -> Result<()> {
    if out.exists() && !out.is_dir() {
        bail!("output folder {} is a file, not a folder", out.display());
    }
    Ok(())
}

/// The corner files of a folder, by name.
fn corner_files(folder: &Path) -> Result<Vec<PathBuf>> {
    if !folder.is_dir() {
        let cause = if folder.exists() { "is a file, not a folder" } else { "is missing" };
        bail!("corner folder {} {cause}", folder.display());
    }
    let mut files: Vec<PathBuf> = std::fs::read_dir(folder)
        .with_context(|| format!("corner folder {}", folder.display()))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().map(|e| e == "toml").unwrap_or(false))
        .collect();
    files.sort();
    if files.is_empty() {
        bail!("corner folder {} holds no corner file", folder.display());
    }
    Ok(files)
}

fn main() -> Result<()> {
    let cli = Cli::parse();

    // OpenSTA runs of the written files need no kit
    if let Command::Sta { sta } = cli.command {
        return nejit::sta::run(sta, &cli.build);
    }
    let kit = Kit::from_env()?;
    project_root()?;
    match cli.command {
        Command::Characterise { corner, cells, out, no_refine, index_from, report, subset, pending } => {
            output_folder(&out)?;
            let pool = pool(&cli.build, cli.jobs)?;
            let options = Options { refine: !no_refine, index_from: index_from.as_deref(), subset: subset.map(Into::into), report: report.as_deref(), pending: pending.as_deref() };
            let left_out = characterise(&kit, &pool, &corner, &cells, &out, options)?;
            if !left_out.is_empty() {
                bail!("left out of the written library:\n  {}", left_out.join("\n  "));
            }
        }
        Command::Run { corners, cells, out, pending, reports, index_from, subset } => {
            output_folder(&out)?;
            let files = corner_files(&corners)?;
            let mut log = String::new();
            say!(log, "# made by: {}", nejit::report::command_line());

            // every corner file is read before the first run, so a garbled one stops nothing halfway
            let loaded = files.iter().map(|file| Corner::load(file, &kit)).collect::<Result<Vec<Corner>>>()?;

            // a skipped corner is named too, so its caveat is stated whether it runs or not
            let mut caveats: Vec<String> = Vec::new();
            for caveat in loaded.iter().filter_map(Corner::caveat) {
                if !caveats.contains(&caveat) {
                    say!(log, "# {caveat}");
                    caveats.push(caveat);
                }
            }

            let mut ready = Vec::new();
            for (file, corner) in files.iter().zip(loaded) {
                if corner.ready {
                    say!(log, "corner {}: run", corner.name);
                    ready.push((file, corner.name));
                } else {
                    say!(log, "corner {}: skipped, because {} sets ready = false", corner.name, file.display());
                }
            }

            let pool = pool(&cli.build, cli.jobs)?;
            let mut left_out = Vec::new();
            for (file, name) in ready {
                let report = reports.join(format!("characterise_run_{name}.txt"));
                let options = Options { refine: true, index_from: index_from.as_deref(), subset: subset.map(Into::into), report: Some(&report), pending: Some(&pending) };
                match characterise(&kit, &pool, file, &cells, &out, options) {
                    Ok(cells) => {
                        say!(log, "corner {name}: characterised, {} cells left out, report {}", cells.len(), report.display());
                        left_out.extend(cells);
                    }
                    Err(error) => {
                        say!(log, "corner {name}: stopped by an error: {error:#}");
                        nejit::report::write(&log, Some(&reports.join("run.txt")))?;
                        return Err(error);
                    }
                }
            }
            if left_out.is_empty() {
                say!(log, "left out: none");
            }
            for cell in &left_out {
                say!(log, "left out: {cell}");
            }
            let stats = pool.stats();
            say!(log, "ngspice: {} ran, {} cached, {} merged, {} failed, {:.1} CPU s", stats.ran, stats.cached, stats.merged, stats.failed, stats.cpu_seconds);
            nejit::report::write(&log, Some(&reports.join("run.txt")))?;
            if !left_out.is_empty() {
                bail!("left out of the written library:\n  {}", left_out.join("\n  "));
            }
        }
        Command::Check { check } => nejit::checks::run(&kit, check, &cli.build, cli.jobs)?,
        Command::Sta { .. } => unreachable!("run before the kit is read"),
    }
    Ok(())
}
