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
