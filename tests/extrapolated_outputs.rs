use nejit::checks::caveat::corner_outputs;
use nejit::corner::{caveat_at, Corner};
use nejit::kit::NOMINAL_VOLTAGE;
use std::fs;
use std::path::{Path, PathBuf};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Name and caveat of every corner file whose models run extrapolated.
fn extrapolated_corners() -> Vec<(String, String)> {
    let mut files: Vec<PathBuf> = fs::read_dir(root().join("corners"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "toml"))
        .collect();
    files.sort();
    assert!(!files.is_empty(), "corners/ holds no corner file");

    let mut corners = Vec::new();
    for file in files {
        let text = fs::read_to_string(&file).unwrap();
        let corner = Corner::parse(&text, NOMINAL_VOLTAGE).unwrap_or_else(|error| panic!("{}: {error:#}", file.display()));
        assert_eq!(corner.caveat(), caveat_at(corner.temperature));
        if let Some(caveat) = corner.caveat() {
            corners.push((corner.name, caveat));
        }
    }
    corners
}

fn cell_list() -> Vec<String> {
    let text = fs::read_to_string(root().join("cells/all.list")).unwrap();
    let cells: Vec<String> = text.lines().map(|line| line.split('#').next().unwrap_or("").trim().to_string()).filter(|line| !line.is_empty()).collect();
    assert!(!cells.is_empty(), "cells/all.list names no cell");
    cells
}

#[test]
fn every_extrapolated_output_states_its_caveat() {
    let cells = cell_list();
    let mut misses = Vec::new();
    for (corner, caveat) in extrapolated_corners() {
        let outputs = corner_outputs(root(), &corner, &caveat, &cells);
        misses.extend(outputs.misses);
    }
    assert!(misses.is_empty(), "{} outputs of extrapolated corners fail:\n{}", misses.len(), misses.join("\n"));
}

#[test]
fn the_hot_corner_is_extrapolated() {
    let corners = extrapolated_corners();
    assert!(corners.iter().any(|(name, _)| name == "ss_150C_1v08"), "{corners:?}");
    assert!(corners.iter().all(|(name, _)| name != "ss_125C_1v08" && name != "ss_m40C_1v08"), "{corners:?}");
}
