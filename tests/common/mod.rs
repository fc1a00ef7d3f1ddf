use nejit::cells::{self, bench::Bench, constraint_values, ConstraintSpec};
use nejit::checks::unseen::within;
use nejit::corner::Corner;
use nejit::liberty::{self, find_table};
use nejit::kit::Kit;
use nejit::pool::{Pool, PoolConfig};
use std::path::Path;
use std::time::Duration;

pub fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The kit, a corner file of the project and a pool over a scratch build folder.
pub fn setup(corner: &str, workers: usize) -> (Kit, Corner, Pool, tempfile::TempDir) {
    let kit = Kit::from_env().expect("kit");
    let build = tempfile::tempdir().expect("build folder");
    let pool = Pool::new(PoolConfig::new(build.path(), workers, Duration::from_secs(600))).expect("pool");
    let corner = Corner::load(&root().join("corners").join(format!("{corner}.toml")), &kit).expect("corner");
    (kit, corner, pool, build)
}

/// The folder above the corner folders that the checks read: NEJIT_LIB, or lib/.
#[allow(dead_code)]
pub fn lib_folder() -> std::path::PathBuf {
    std::env::var_os("NEJIT_LIB").map(Into::into).unwrap_or_else(|| root().join("lib"))
}

/// The cells written at a corner of that folder, by name.
#[allow(dead_code)]
pub fn lib_cells(corner: &str) -> Vec<String> {
    let folder = lib_folder().join(corner);
    let mut cells: Vec<String> = std::fs::read_dir(&folder)
        .unwrap_or_else(|e| panic!("{}: {e}", folder.display()))
        .map(|entry| entry.expect("folder entry").path())
        .filter(|path| path.extension().is_some_and(|e| e == "lib"))
        .map(|path| path.file_stem().expect("file name").to_string_lossy().to_string())
        .collect();
    cells.sort();
    assert!(!cells.is_empty(), "{} holds no Liberty file", folder.display());
    cells
}

/// As `setup`, but the pool keeps its results in the project's build/, the
/// folder that the check commands use, so that a check run after the tests
/// on the same files is served by the cache.
#[allow(dead_code)]
pub fn setup_shared(corner: &str, workers: usize) -> (Kit, Corner, Pool) {
    let kit = Kit::from_env().expect("kit");
    let pool = Pool::new(PoolConfig::new(&root().join("build"), workers, Duration::from_secs(600))).expect("pool");
    let corner = Corner::load(&root().join("corners").join(format!("{corner}.toml")), &kit).expect("corner");
    (kit, corner, pool)
}

/// The product's spec of a table, its sources replaced by `sources`, its
/// constrained ramp kept after `earliest`, and searched from that start alone.
#[allow(dead_code)]
pub fn own_start(bench: &Bench, pin: &str, kind: &str, table: &str, sources: &[String], earliest: f64) -> ConstraintSpec {
    let mut spec = cells::plan(bench)
        .expect("plan")
        .constraints
        .into_iter()
        .find(|s| s.pin == pin && s.kind == kind && s.table == table)
        .unwrap_or_else(|| panic!("{pin} {kind} {table}"));
    spec.search.sources = sources.join("\n");
    spec.search.ramp_after = Some((6e-9, earliest));
    spec.also.clear();
    spec
}

/// Searches off the grid in both axes and at a grid point against the
/// written table of `corner`, with the points past 5 % or 2 ps.
#[allow(dead_code)]
pub fn misses(bench: &Bench, corner: &str, spec: &ConstraintSpec) -> Vec<String> {
    let library = liberty::read_file(&lib_folder().join(corner).join(format!("{}.lib", bench.cell))).expect("library");
    let cell = library.children("cell").next().expect("cell");
    let table = find_table(cell, spec.pin, spec.related, Some(spec.kind), spec.when, spec.table).expect("table").table().expect("values");
    let points = [(0.25e-9, 0.12e-9), (0.174e-9, 0.174e-9)];
    let limits = constraint_values(bench, spec, &points).expect("search");
    let mut misses = Vec::new();
    for ((slew_c, slew_r), limit) in points.iter().zip(limits) {
        let written = table.lookup(slew_c * 1e9, slew_r * 1e9) * 1e-9;
        let line = format!(
            "{} {} {} at {:.4} / {:.4} ns: {:.2} ps from this start, {:.2} ps written, {:+.2} ps, bound {:.2} ps",
            spec.pin,
            spec.kind,
            spec.table,
            slew_c * 1e9,
            slew_r * 1e9,
            limit * 1e12,
            written * 1e12,
            (written - limit) * 1e12,
            (0.05 * limit.abs()).max(2e-12) * 1e12
        );
        println!("{line}");
        if !within(written, limit) {
            misses.push(line);
        }
    }
    misses
}
