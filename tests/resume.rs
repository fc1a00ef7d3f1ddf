use std::collections::BTreeSet;
use std::fs;
use std::path::Path;
use std::process::{Child, Command, Stdio};
use std::time::{Duration, Instant};

const CELL: &str = "sg13g2_lgcp_1";
const CORNER: &str = "ss_125C_1v08";
/// Cache entries at which the first run is killed.
const KILL_AT: usize = 8;
/// Looks at the cache, 5 ms apart, before the first run counts as stuck.
const LOOKS: usize = 40_000;
/// Looks at /proc, 1 ms apart, for the ngspice processes of a killed run.
/// The kernel sends their SIGKILL as nejit exits, so they must be gone
/// long before one of them could finish its deck.
const SURVIVOR_LOOKS: usize = 100;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// A scratch folder with the hot corner alone, the cell list and a copy of
/// the pending list.
fn scratch() -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    fs::create_dir(folder.path().join("corners")).unwrap();
    fs::copy(root().join(format!("corners/{CORNER}.toml")), folder.path().join(format!("corners/{CORNER}.toml"))).unwrap();
    fs::copy(root().join("signoff/pending"), folder.path().join("pending")).unwrap();
    fs::write(folder.path().join("one.list"), format!("{CELL}\n")).unwrap();
    folder
}

/// `nejit run` on the cell, simulating afresh the middle point of each
/// committed table, into `build`, writing its Liberty and reports under `out`.
fn run(scratch: &Path, build: &Path, out: &Path) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_nejit"));
    command
        .current_dir(root())
        .args(["-j", "2", "--build"])
        .arg(build)
        .arg("run")
        .arg("--corners")
        .arg(scratch.join("corners"))
        .arg("--cells")
        .arg(scratch.join("one.list"))
        .arg("--pending")
        .arg(scratch.join("pending"))
        .arg("--out")
        .arg(out.join("lib"))
        .arg("--reports")
        .arg(out.join("reports"))
        .args(["--index-from", "lib", "--subset", "middle"])
        .stdout(Stdio::null())
        .stderr(Stdio::null());
    command
}

/// Runs to the end, and returns the Liberty file and the report's ngspice counts.
fn finish(scratch: &Path, build: &Path, out: &Path) -> (String, usize, usize) {
    let status = run(scratch, build, out).status().expect("nejit starts");
    assert!(status.success(), "nejit run into {} ended with {status}", out.display());
    let report = fs::read_to_string(out.join(format!("reports/characterise_run_{CORNER}.txt"))).unwrap();
    assert!(report.starts_with("# made by: nejit -j 2 --build "), "{report}");
    let line = report.lines().find(|line| line.starts_with("ngspice: ")).unwrap_or_else(|| panic!("no ngspice line in\n{report}"));
    let words: Vec<&str> = line.split_whitespace().collect();
    assert_eq!((words[2], words[4]), ("ran,", "cached,"), "{line}");
    let summary = fs::read_to_string(out.join("reports/run.txt")).unwrap();
    assert!(summary.contains(&format!("corner {CORNER}: run\n")) && summary.contains("left out: none\n"), "{summary}");
    let liberty = fs::read_to_string(out.join(format!("lib/{CORNER}/{CELL}.lib"))).unwrap();
    (liberty, words[1].parse().unwrap(), words[3].parse().unwrap())
}

/// Names of the stored entries; a write cut short leaves only a partial file.
fn entries(build: &Path) -> BTreeSet<String> {
    match fs::read_dir(build.join("cache")) {
        Ok(folder) => folder
            .map(|entry| entry.unwrap().file_name().to_string_lossy().to_string())
            .filter(|name| name.ends_with(".entry"))
            .collect(),
        Err(_) => BTreeSet::new(),
    }
}

/// Live ngspice processes whose working folder is a run folder of `build`.
/// A zombie has no working folder, so it does not count.
fn ngspice_under(build: &Path) -> Vec<u32> {
    let runs = fs::canonicalize(build.join("runs")).unwrap_or_else(|_| build.join("runs"));
    let mut found = Vec::new();
    for entry in fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = entry.file_name().to_string_lossy().parse::<u32>() else { continue };
        let comm = fs::read_to_string(entry.path().join("comm")).unwrap_or_default();
        if comm.trim() != "ngspice" {
            continue;
        }
        if fs::read_link(entry.path().join("cwd")).is_ok_and(|cwd| cwd.starts_with(&runs)) {
            found.push(pid);
        }
    }
    found
}

/// Waits until the run has `KILL_AT` entries and an ngspice process under way, then kills it.
fn kill_partway(mut child: Child, build: &Path) -> BTreeSet<String> {
    let mut seen = Vec::new();
    for _ in 0..LOOKS {
        if let Some(status) = child.try_wait().unwrap() {
            panic!("the run ended with {status} before it was killed, {} entries stored", entries(build).len());
        }
        if entries(build).len() >= KILL_AT {
            seen = ngspice_under(build);
            if !seen.is_empty() {
                break;
            }
        }
        std::thread::sleep(Duration::from_millis(5));
    }
    assert!(!seen.is_empty(), "the run had no ngspice process under way with {KILL_AT} entries stored, after {LOOKS} looks");
    child.kill().unwrap();
    let status = child.wait().unwrap();
    assert_eq!(std::os::unix::process::ExitStatusExt::signal(&status), Some(libc::SIGKILL), "{status}");

    let mut survivors = ngspice_under(build);
    for _ in 0..SURVIVOR_LOOKS {
        if survivors.is_empty() {
            break;
        }
        std::thread::sleep(Duration::from_millis(1));
        survivors = ngspice_under(build);
    }
    assert!(survivors.is_empty(), "ngspice {survivors:?} outlived the killed nejit (under way at the kill: {seen:?})");
    entries(build)
}

#[test]
fn a_killed_run_resumes_to_the_same_liberty() {
    let started = Instant::now();
    let scratch = scratch();
    let folder = scratch.path();

    // uninterrupted, from an empty cache
    let (whole, whole_ran, whole_cached) = finish(folder, &folder.join("whole"), &folder.join("whole"));
    let all = entries(&folder.join("whole"));
    assert_eq!((whole_ran, whole_cached), (all.len(), 0), "every deck of a fresh run must be run once and stored");
    assert!(all.len() > KILL_AT, "the run has only {} decks", all.len());

    // killed partway
    let build = folder.join("killed");
    let child = run(folder, &build, &folder.join("killed")).spawn().expect("nejit starts");
    let stored = kill_partway(child, &build);
    assert!(stored.len() >= KILL_AT && stored.len() < all.len(), "{} of {} entries at the kill", stored.len(), all.len());
    assert!(stored.is_subset(&all), "the killed run stored an entry that the whole run has not");
    assert!(!folder.join(format!("killed/lib/{CORNER}/{CELL}.lib")).exists(), "the killed run wrote its Liberty");

    // started again, it runs exactly the decks missing from the cache
    let (resumed, resumed_ran, _) = finish(folder, &build, &folder.join("resumed"));
    assert_eq!(resumed_ran, all.len() - stored.len(), "{} entries were stored at the kill", stored.len());
    assert_eq!(entries(&build), all);

    let (cached, cached_ran, _) = finish(folder, &build, &folder.join("cached"));
    assert_eq!(cached_ran, 0);

    assert!(resumed == whole, "the resumed Liberty differs from the uninterrupted run's");
    assert!(resumed == cached, "the resumed Liberty differs from the cached run's");
    eprintln!(
        "{} decks, killed at {} entries, {} run again on resume, {:.0} s",
        all.len(),
        stored.len(),
        resumed_ran,
        started.elapsed().as_secs_f64()
    );
}
