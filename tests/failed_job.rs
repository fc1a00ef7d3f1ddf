use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const CELL: &str = "sg13g2_lgcp_1";
const CORNER: &str = "ss_125C_1v08";
const LABEL: &str = "clk-gclk side states sg13g2_lgcp_1 ss_125C_1v08 block 0";
const BROKEN: &str = "let broken = 1 +*";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn copy_folder(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(from).unwrap() {
        let path = entry.unwrap().path();
        if path.is_file() {
            fs::copy(&path, to.join(path.file_name().unwrap())).unwrap();
        }
    }
}

/// A copy of the project's cells, decks and hot corner, in which every sweep
/// deck carries a syntax error in its control block.
fn broken_project() -> tempfile::TempDir {
    let project = tempfile::tempdir().unwrap();
    copy_folder(&root().join("cells"), &project.path().join("cells"));
    copy_folder(&root().join("decks"), &project.path().join("decks"));
    fs::create_dir(project.path().join("corners")).unwrap();
    fs::copy(root().join(format!("corners/{CORNER}.toml")), project.path().join(format!("corners/{CORNER}.toml"))).unwrap();
    fs::copy(root().join("signoff/pending"), project.path().join("pending")).unwrap();
    fs::write(project.path().join("cells/one.list"), format!("{CELL}\n")).unwrap();

    let sweep = project.path().join("decks/sweep.sp");
    let text = fs::read_to_string(&sweep).unwrap();
    assert!(text.contains("set norefvalue\n"));
    fs::write(&sweep, text.replacen("set norefvalue\n", &format!("set norefvalue\n{BROKEN}\n"), 1)).unwrap();
    project
}

/// The run folder that an error names.
fn named_folder(text: &str) -> PathBuf {
    let (_, tail) = text.split_once("run folder ").unwrap_or_else(|| panic!("no run folder named in:\n{text}"));
    PathBuf::from(tail.split(|c: char| c == ')' || c.is_whitespace()).next().unwrap())
}

#[test]
fn a_failed_job_ends_the_run_naming_its_label_and_kept_folder() {
    let project = broken_project();
    let build = project.path().join("build");
    let output = Command::new(env!("CARGO_BIN_EXE_nejit"))
        .current_dir(project.path())
        .args(["-j", "2", "--build"])
        .arg(&build)
        .args(["run", "--corners", "corners", "--cells", "cells/one.list", "--out", "lib", "--pending", "pending", "--reports", "reports"])
        .output()
        .expect("nejit starts");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "the run with a broken deck passed:\n{stderr}");
    assert!(stderr.contains(&format!("job {LABEL}: ")), "the failed job is not named:\n{stderr}");

    // the folder holds the deck as run and ngspice's complaint
    let folder = named_folder(&stderr[stderr.find(LABEL).unwrap()..]);
    assert!(folder.starts_with(build.join("runs")), "{}", folder.display());
    assert!(fs::read_to_string(folder.join("deck.sp")).unwrap().contains(BROKEN));
    assert!(fs::read_to_string(folder.join("deck.err")).unwrap().contains("syntax error"));

    // nothing is kept or written from the run
    assert_eq!(fs::read_dir(build.join("cache")).unwrap().count(), 0);
    assert!(!project.path().join(format!("lib/{CORNER}/{CELL}.lib")).exists());
    let report = fs::read_to_string(project.path().join("reports/run.txt")).unwrap();
    assert!(report.starts_with("# made by: nejit -j 2 --build "), "{report}");
    assert!(report.contains(&format!("corner {CORNER}: stopped by an error: ")) && report.contains(LABEL), "{report}");
    assert_eq!(named_folder(&report[report.find(LABEL).unwrap()..]), folder);
}
