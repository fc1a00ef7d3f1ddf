use crate::kit::Kit;
use anyhow::{bail, Result};
use std::path::Path;

pub fn run(_kit: &Kit, _corner: &Path, _lib: &Path, _report: Option<&Path>, _build: &Path, _jobs: Option<usize>) -> Result<()> {
    bail!("the timed-path check is not built yet")
}
