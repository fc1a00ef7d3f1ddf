mod common;

use common::root;
use nejit::corner::Corner;
use nejit::description;
use nejit::kit::{read_cell_list, Kit};
use nejit::liberty;
use nejit::pool::{Pool, PoolConfig};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Duration;

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/bad_inputs").join(name)
}

fn kit() -> Kit {
    Kit::from_env().expect("kit")
}

/// The error of loading a planted corner file, in full.
fn corner_error(name: &str) -> String {
    let path = case(name);
    match Corner::load(&path, &kit()) {
        Ok(corner) => panic!("{} was taken as corner {}", path.display(), corner.name),
        Err(error) => format!("{error:#}"),
    }
}

/// nejit run in `folder` with `arguments`, which must fail; its stderr.
fn nejit_fails(folder: &Path, arguments: &[&str]) -> String {
    let output = Command::new(env!("CARGO_BIN_EXE_nejit")).current_dir(folder).args(arguments).output().expect("nejit starts");
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(!output.status.success(), "nejit {} passed:\n{stderr}", arguments.join(" "));
    stderr
}

fn cells(path: &Path) -> anyhow::Result<Vec<String>> {
    read_cell_list(path, &description::known(root()).unwrap(), &kit().subcircuits().unwrap())
}

fn text(path: &Path) -> String {
    path.to_str().expect("UTF-8 path").to_string()
}

// corner names

#[test]
fn a_corner_name_with_a_path_is_refused() {
    let error = corner_error("escaped/ss_125C_1v08.toml");
    assert!(error.contains("corner name \"../../escaped\" holds other characters than letters, digits and _"), "{error}");

    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("deep/out");
    let stderr = nejit_fails(
        root(),
        &["-j", "1", "--build", &text(&scratch.path().join("build")), "characterise", "--corner", &text(&case("escaped/ss_125C_1v08.toml")), "--cells", &text(&case("none.list")), "--out", &text(&out)],
    );
    assert!(stderr.contains("../../escaped"), "{stderr}");
    assert!(!scratch.path().join("escaped").exists() && !out.exists());
}

#[test]
fn a_name_that_says_another_temperature_is_refused() {
    let error = corner_error("wrong_temperature/ss_m40C_1v08.toml");
    assert!(error.contains("corner name ss_m40C_1v08 says -40 C, and the file sets temperature = 125 C"), "{error}");
}

#[test]
fn a_name_that_says_another_supply_is_refused() {
    let error = corner_error("wrong_supply/ss_125C_1v08.toml");
    assert!(error.contains("corner name ss_125C_1v08 says 1.08 V, and the file sets supply_fraction = 1, so 1.2 V"), "{error}");
}

#[test]
fn a_name_that_says_another_process_is_refused() {
    let error = corner_error("wrong_process/ss_125C_1v08.toml");
    assert!(error.contains("corner name ss_125C_1v08 says process ss, and the file sets mos = mos_ff"), "{error}");
}

#[test]
fn a_name_without_temperature_and_supply_is_refused() {
    let error = corner_error("no_parts/hot.toml");
    assert!(error.contains("corner name hot does not state its temperature and supply (as in ss_125C_1v08)"), "{error}");
}

#[test]
fn two_corner_files_of_one_name_stop_the_run() {
    let scratch = tempfile::tempdir().unwrap();
    let stderr = nejit_fails(
        root(),
        &[
            "-j", "1", "--build", &text(&scratch.path().join("build")), "run",
            "--corners", &text(&case("two_names")), "--cells", &text(&case("none.list")),
            "--out", &text(&scratch.path().join("lib")), "--pending", &text(&scratch.path().join("pending")), "--reports", &text(&scratch.path().join("reports")),
        ],
    );
    assert!(stderr.contains("two_names/ss_125C_1v08_copy.toml") && stderr.contains("corner name ss_125C_1v08 is not the file's own name ss_125C_1v08_copy"), "{stderr}");
    assert!(!scratch.path().join("lib").exists() && !scratch.path().join("reports").exists());
}

// model sections

#[test]
fn a_model_section_the_kit_lacks_is_refused_at_load() {
    let error = corner_error("no_diode/sf_125C_1v08.toml");
    assert!(error.contains("model section dio_sf (from mos = mos_sf) is not in the kit's "), "{error}");
    assert!(error.contains("cornerDIO.lib (its sections: dio_tt, dio_tt_stat, dio_ss, dio_ff)"), "{error}");

    let scratch = tempfile::tempdir().unwrap();
    let out = scratch.path().join("lib");
    let stderr = nejit_fails(
        root(),
        &["-j", "1", "--build", &text(&scratch.path().join("build")), "characterise", "--corner", &text(&case("no_diode/sf_125C_1v08.toml")), "--out", &text(&out)],
    );
    assert!(stderr.contains("dio_sf"), "{stderr}");
    assert!(!out.exists(), "an output folder was made");
}

#[test]
fn the_project_corners_load() {
    for name in ["ss_125C_1v08", "ss_m40C_1v08", "ss_150C_1v08"] {
        let corner = Corner::load(&root().join("corners").join(format!("{name}.toml")), &kit()).unwrap_or_else(|error| panic!("{name}: {error:#}"));
        assert_eq!(corner.name, name);
    }
}

// workers

#[test]
fn workers_past_the_bound_are_refused_before_any_thread() {
    let scratch = tempfile::tempdir().unwrap();
    let cores = std::thread::available_parallelism().unwrap().get();
    let bound = nejit::pool::WORKERS_PER_CORE * cores;
    for jobs in [bound + 1, 20000, 99999999999] {
        let jobs = jobs.to_string();
        let stderr = nejit_fails(
            root(),
            &["-j", &jobs, "--build", &text(&scratch.path().join("build")), "characterise", "--corner", "corners/ss_125C_1v08.toml", "--cells", &text(&case("none.list")), "--out", &text(&scratch.path().join("lib"))],
        );
        let expected = format!("-j {jobs} is past the bound of {bound} workers ({} for each of the {cores} cores", nejit::pool::WORKERS_PER_CORE);
        assert!(stderr.contains(&expected), "{stderr}");
    }
    let stderr = nejit_fails(root(), &["-j", "0", "characterise", "--corner", "corners/ss_125C_1v08.toml"]);
    assert!(stderr.contains("-j 0 leaves no worker"), "{stderr}");
}

fn threads() -> usize {
    fs::read_dir("/proc/self/task").expect("/proc/self/task").count()
}

#[test]
fn a_pool_starts_no_thread_before_there_is_work() {
    let build = tempfile::tempdir().unwrap();
    let before = threads();
    let pool = Pool::new(PoolConfig::new(build.path(), 500, Duration::from_secs(60))).expect("pool");
    let after = threads();
    assert!(after < before + 50, "{} threads started by a pool of 500 workers with no job", after - before);
    drop(pool);
}

// unclear errors

#[test]
fn a_corner_file_that_is_a_folder_or_not_utf8_says_so() {
    let scratch = tempfile::tempdir().unwrap();
    let folder = scratch.path().join("ss_125C_1v08.toml");
    fs::create_dir(&folder).unwrap();
    let error = format!("{:#}", Corner::load(&folder, &kit()).unwrap_err());
    assert_eq!(error, format!("corner file {} is a folder, not a file", folder.display()));

    let error = corner_error("not_utf8/ss_125C_1v08.toml");
    assert!(error.ends_with("not_utf8/ss_125C_1v08.toml is not UTF-8 text (line 1 holds a byte that is not)"), "{error}");
}

#[test]
fn a_corner_file_with_a_byte_order_mark_loads() {
    let corner = Corner::load(&case("bom/ss_125C_1v08.toml"), &kit()).expect("corner with a byte-order mark");
    assert_eq!(corner.name, "ss_125C_1v08");
}

#[test]
fn a_cell_list_that_is_a_folder_or_not_utf8_says_so() {
    let scratch = tempfile::tempdir().unwrap();
    let error = format!("{:#}", cells(scratch.path()).unwrap_err());
    assert_eq!(error, format!("cell list {} is a folder, not a file", scratch.path().display()));

    let error = format!("{:#}", cells(&case("not_utf8/cells.list")).unwrap_err());
    assert!(error.ends_with("not_utf8/cells.list is not UTF-8 text (line 1 holds a byte that is not)"), "{error}");
}

#[test]
fn a_cell_list_with_a_byte_order_mark_is_read() {
    assert_eq!(cells(&case("bom/cells.list")).expect("cell list with a byte-order mark"), ["sg13g2_dfrbp_1"]);
}

#[test]
fn a_liberty_that_is_a_folder_or_not_utf8_says_so() {
    let scratch = tempfile::tempdir().unwrap();
    let error = format!("{:#}", liberty::read_file(scratch.path()).unwrap_err());
    assert_eq!(error, format!("Liberty file {} is a folder, not a file", scratch.path().display()));

    let error = format!("{:#}", liberty::read_file(&case("not_utf8.lib")).unwrap_err());
    assert!(error.ends_with("not_utf8.lib is not UTF-8 text (line 2 holds a byte that is not)"), "{error}");
}

#[test]
fn a_liberty_parse_error_names_the_file_and_line() {
    let path = case("missing_semicolon.lib");
    let error = format!("{:#}", liberty::read_file(&path).unwrap_err());
    assert_eq!(error, format!("reading {}: line 291: attribute timing_sense does not end with ; (found '(' at line 292)", path.display()));
}

#[test]
fn an_output_folder_that_is_a_file_is_named() {
    let scratch = tempfile::tempdir().unwrap();
    let file = scratch.path().join("lib");
    fs::write(&file, "").unwrap();
    let stderr = nejit_fails(root(), &["-j", "1", "--build", &text(&scratch.path().join("build")), "characterise", "--corner", "corners/ss_125C_1v08.toml", "--out", &text(&file)]);
    assert!(stderr.contains(&format!("output folder {} is a file, not a folder", file.display())), "{stderr}");
}

#[test]
fn a_run_outside_the_project_root_says_where_to_run() {
    let scratch = tempfile::tempdir().unwrap();
    let corner = root().join("corners/ss_125C_1v08.toml");
    let list = root().join("cells/all.list");
    let stderr = nejit_fails(
        scratch.path(),
        &["-j", "1", "--build", "build", "characterise", "--corner", &text(&corner), "--cells", &text(&list), "--out", "lib"],
    );
    assert!(stderr.contains("holds no cells/ or corners/ folder: run nejit from the project root, the folder that holds cells/ and corners/"), "{stderr}");
    assert!(!scratch.path().join("lib").exists() && !scratch.path().join("build").exists());
}
