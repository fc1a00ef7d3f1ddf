use nejit::cells::bench::{Gate, SearchFailure};
use nejit::cells::gate::settle;
use nejit::cells::grid::Miss;
use std::path::{Path, PathBuf};

const CELL: &str = "sg13g2_dfrbp_1";
const CORNER: &str = "ss_125C_1v08";
const KEY: &str = "stdcells:liberty:sg13g2_dfrbp_1/ss_125C_1v08/present";
const LIBRARY: &str = "library text\n";

/// A folder holding the cell's library from an earlier run and a copy of the list.
fn folder() -> (tempfile::TempDir, PathBuf, PathBuf) {
    let scratch = tempfile::tempdir().unwrap();
    let library = scratch.path().join(format!("{CELL}.lib"));
    std::fs::write(&library, "earlier library\n").unwrap();
    let list = scratch.path().join("pending");
    std::fs::copy(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pending/list"), &list).unwrap();
    (scratch, library, list)
}

fn list() -> String {
    std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pending/list")).unwrap()
}

/// The list with the cell's row replaced by `row`, or without it.
fn with_row(row: Option<&str>) -> String {
    list()
        .lines()
        .filter_map(|line| match (line.starts_with(KEY), row) {
            (true, Some(row)) => Some(format!("{row}\n")),
            (true, None) => None,
            (false, _) => Some(format!("{line}\n")),
        })
        .collect()
}

fn run(scratch: &Path, list: &Path, misses: &[Miss], failures: &[SearchFailure]) -> Option<String> {
    settle(CELL, CORNER, scratch, Some(list), misses, failures, || Ok(LIBRARY.to_string())).unwrap()
}

#[test]
fn a_centre_past_the_bound_leaves_the_cell_out_and_renews_its_row() {
    let (scratch, library, pending) = folder();
    // 7.21 % past at a setup centre, and one between the two bounds
    let misses = [
        Miss { table: "setup_rising rise_constraint D".into(), x1: 0.0963e-9, x2: 0.4074e-9, simulated: 100e-12, estimated: 107.21e-12 },
        Miss { table: "clock cell_rise".into(), x1: 0.0963e-9, x2: 0.0117e-12, simulated: 400e-12, estimated: 412e-12 },
    ];
    let reason = run(scratch.path(), &pending, &misses, &[]);
    let expected = "left out: 1 centre past 5 % or 2 ps, worst +7.21 % (+7.21 ps) at 0.0963 ns, 0.4074 ns of setup_rising rise_constraint D";
    assert_eq!(reason.as_deref(), Some(expected), "a centre past 5 % or 2 ps was written");
    assert!(!library.exists(), "a centre past 5 % or 2 ps was written");
    assert_eq!(std::fs::read_to_string(&pending).unwrap(), with_row(Some(&format!("{KEY} {expected}"))));
}

#[test]
fn a_failed_search_leaves_the_cell_out_and_renews_its_row() {
    let (scratch, library, pending) = folder();
    let failure = SearchFailure {
        label: "hold_rising fall_constraint D".into(),
        params: vec![("slew_c".into(), 2.5074e-9), ("slew_r".into(), 0.0186e-9)],
        gate: Gate::Unclosed { width: 0.2503e-12, trials: 21 },
    };
    let reason = run(scratch.path(), &pending, &[], &[failure]);
    let expected = "left out: search of hold_rising fall_constraint D at slew_c 2.5074 ns, slew_r 0.0186 ns closed only to 0.2503 ps in 21 trials, wider than 0.25 ps";
    assert_eq!(reason.as_deref(), Some(expected));
    assert!(!library.exists());
    assert_eq!(std::fs::read_to_string(&pending).unwrap(), with_row(Some(&format!("{KEY} {expected}"))));
}

#[test]
fn a_clean_cell_is_written_and_its_row_removed() {
    let (scratch, library, pending) = folder();
    // a centre between the centre bound and the gate is kept
    let misses = [Miss { table: "clock cell_rise".into(), x1: 0.0963e-9, x2: 0.0117e-12, simulated: 400e-12, estimated: 412e-12 }];
    assert_eq!(run(scratch.path(), &pending, &misses, &[]), None);
    assert_eq!(std::fs::read_to_string(&library).unwrap(), LIBRARY);
    assert_eq!(std::fs::read_to_string(&pending).unwrap(), with_row(None));

    // written again, the list is left as it is
    assert_eq!(run(scratch.path(), &pending, &[], &[]), None);
    assert_eq!(std::fs::read_to_string(&pending).unwrap(), with_row(None));
}

#[test]
fn a_missing_list_is_an_error() {
    let (scratch, _, pending) = folder();
    std::fs::remove_file(&pending).unwrap();
    assert!(settle(CELL, CORNER, scratch.path(), Some(&pending), &[], &[], || Ok(LIBRARY.to_string())).is_err());
}
