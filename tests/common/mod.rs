use nejit::corner::Corner;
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
