use nejit::checks::caveat::corner_outputs;
use nejit::corner::Corner;
use nejit::kit::NOMINAL_VOLTAGE;
use std::ffi::OsStr;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const CELL: &str = "sg13g2_lgcp_1";
const CORNER: &str = "ss_150C_1v08";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn files_under(folder: &Path) -> Vec<PathBuf> {
    let mut files = Vec::new();
    let mut folders = vec![folder.to_path_buf()];
    while let Some(folder) = folders.pop() {
        for entry in fs::read_dir(&folder).unwrap_or_else(|error| panic!("{}: {error}", folder.display())) {
            let path = entry.unwrap().path();
            if path.is_dir() {
                folders.push(path);
            } else {
                files.push(path);
            }
        }
    }
    files.sort();
    files
}

/// `nejit run` over the corners of `folder`, with its build, pending list,
/// output and reports there too
fn run(folder: &Path, extra: &[&OsStr]) {
    let output = Command::new(env!("CARGO_BIN_EXE_nejit"))
        .current_dir(root())
        .args(["-j", "2", "--build"])
        .arg(folder.join("build"))
        .arg("run")
        .arg("--corners")
        .arg(folder.join("corners"))
        .arg("--pending")
        .arg(folder.join("pending"))
        .arg("--out")
        .arg(folder.join("lib"))
        .arg("--reports")
        .arg(folder.join("reports"))
        .args(extra)
        .output()
        .expect("nejit starts");
    assert!(output.status.success(), "nejit run ended with {}:\n{}", output.status, String::from_utf8_lossy(&output.stderr));
}

#[test]
fn a_fresh_run_at_150_c_states_the_caveat_in_every_file() {
    let scratch = tempfile::tempdir().unwrap();
    let folder = scratch.path();
    fs::create_dir(folder.join("corners")).unwrap();
    fs::copy(root().join(format!("corners/{CORNER}.toml")), folder.join(format!("corners/{CORNER}.toml"))).unwrap();
    fs::copy(root().join("signoff/pending"), folder.join("pending")).unwrap();
    fs::write(folder.join("one.list"), format!("{CELL}\n")).unwrap();

    // the middle point of each table is simulated afresh, the others come from the index file
    let cells = folder.join("one.list");
    let index = ["--index-from", "tests/cases/extrapolated/written", "--subset", "middle"].map(OsStr::new);
    run(folder, &[&[OsStr::new("--cells"), cells.as_os_str()], &index[..]].concat());

    let mut written = files_under(&folder.join("lib"));
    written.extend(files_under(&folder.join("reports")));
    let names: Vec<String> = written.iter().map(|path| path.strip_prefix(folder).unwrap().display().to_string()).collect();
    assert_eq!(names, [format!("lib/{CORNER}/{CELL}.lib"), format!("reports/characterise_run_{CORNER}.txt"), "reports/run.txt".to_string()]);

    let corner = Corner::parse(&fs::read_to_string(root().join(format!("corners/{CORNER}.toml"))).unwrap(), NOMINAL_VOLTAGE).unwrap();
    let caveat = corner.caveat().expect("the corner is extrapolated");
    let outputs = corner_outputs(folder, CORNER, &caveat, &[CELL.to_string()]);
    assert!(outputs.misses.is_empty(), "{}", outputs.misses.join("\n"));
    assert_eq!(outputs.read, written, "not every written file was read");
}

#[test]
fn a_skipped_hot_corner_still_states_the_caveat() {
    let scratch = tempfile::tempdir().unwrap();
    let folder = scratch.path();
    fs::create_dir(folder.join("corners")).unwrap();
    let text = fs::read_to_string(root().join(format!("corners/{CORNER}.toml"))).unwrap();
    assert!(text.contains("ready = true\n"), "{text}");
    fs::write(folder.join(format!("corners/{CORNER}.toml")), text.replace("ready = true\n", "ready = false\n")).unwrap();
    fs::copy(root().join("signoff/pending"), folder.join("pending")).unwrap();

    run(folder, &[]);

    // no Liberty is written, so only the report is held to the caveat
    let report = folder.join("reports/run.txt");
    assert!(fs::read_to_string(&report).unwrap().contains(&format!("corner {CORNER}: skipped")));
    let corner = Corner::parse(&text, NOMINAL_VOLTAGE).unwrap();
    let outputs = corner_outputs(folder, CORNER, &corner.caveat().unwrap(), &[CELL.to_string()]);
    assert_eq!(outputs.misses, [format!("lib/{CORNER} is missing, so none of its 1 Liberty files was read")]);
    assert_eq!(outputs.read, [report]);
}
