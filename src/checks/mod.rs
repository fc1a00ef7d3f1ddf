use crate::kit::Kit;
use anyhow::Result;
use clap::Subcommand;
use std::path::Path;

#[derive(Subcommand, Debug)]
pub enum Check {}

pub fn run(_kit: &Kit, check: Check, _build: &Path, _jobs: Option<usize>) -> Result<()> {
    match check {}
}
