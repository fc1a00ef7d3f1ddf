use crate::kit::Kit;
use anyhow::{bail, Result};
use std::path::Path;

pub fn run(_kit: &Kit, _corner: &Path, _lib: &Path, _report: Option<&Path>, _build: &Path) -> Result<()> {
    bail!("the mapping check is not built yet")
}
