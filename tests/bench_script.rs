use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/bench").join(name)
}

fn script() -> Command {
    let mut command = Command::new("bash");
    command.arg(root().join("benches/main_job.sh")).current_dir(root());
    command
}

/// `--summary-only` with 2 cores, a cold wall time of 2400 s and a warm one of 6.5 s.
fn summary(cold: &Path, warm: &Path, more: &[&str]) -> Output {
    script().arg("--summary-only").arg(cold).arg(warm).args(["2", "2400", "6.5"]).args(more).output().expect("bash runs")
}

fn passed(output: &Output) -> String {
    assert!(output.status.success(), "failed: {}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn failed(output: &Output, reason: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "passed, where it should fail with {reason:?}:\n{}", String::from_utf8_lossy(&output.stdout));
    assert!(stderr.contains(reason), "failed for another reason than {reason:?}: {stderr}");
}

fn has_lines(text: &str, expected: &[&str]) {
    for line in expected {
        assert!(text.lines().any(|l| l == *line), "no line {line:?} in\n{text}");
    }
}

/// A copy of a case folder, edited.
struct Copy(tempfile::TempDir);

impl Copy {
    fn of(name: &str) -> Copy {
        let folder = tempfile::tempdir().unwrap();
        for entry in fs::read_dir(case(name)).unwrap() {
            let path = entry.unwrap().path();
            fs::copy(&path, folder.path().join(path.file_name().unwrap())).unwrap();
        }
        Copy(folder)
    }

    fn path(&self) -> &Path {
        self.0.path()
    }

    fn replace(self, file: &str, from: &str, to: &str) -> Copy {
        let path = self.path().join(file);
        let text = fs::read_to_string(&path).unwrap();
        assert_eq!(text.matches(from).count(), 1, "{from:?} is not in {file} exactly once");
        fs::write(&path, text.replace(from, to)).unwrap();
        self
    }

    fn remove(self, file: &str) -> Copy {
        fs::remove_file(self.path().join(file)).unwrap();
        self
    }
}

/// The cold and warm cases without the 150 C corner.
fn two_corners() -> (Copy, Copy) {
    let cold = Copy::of("cold")
        .remove("characterise_run_ss_150C_1v08.txt")
        .replace("run.txt", "corner ss_150C_1v08: run\n", "")
        .replace("run.txt", "corner ss_150C_1v08: characterised, 0 cells left out, report reports/characterise_run_ss_150C_1v08.txt\n", "")
        .replace("run.txt", "3600.0 CPU s", "2360.0 CPU s");
    let warm = Copy::of("warm")
        .replace("run.txt", "corner ss_150C_1v08: run\n", "")
        .replace("run.txt", "corner ss_150C_1v08: characterised, 0 cells left out, report reports/characterise_run_ss_150C_1v08.txt\n", "");
    (cold, warm)
}

const COLD_TOTAL: &str = "ngspice: 720 ran, 0 cached, 4 merged, 0 failed, 3600.0 CPU s";
const HOT_CLOSING: &str = "ngspice: 240 ran, 0 cached, 0 merged, 0 failed, 1200.0 CPU s";
const HOT_REPORT: &str = "characterise_run_ss_125C_1v08.txt";

#[test]
fn figures_of_a_cold_and_a_warm_run() {
    let text = passed(&summary(&case("cold"), &case("warm"), &[]));
    let lines: Vec<&str> = text.lines().collect();
    assert!(lines[0].starts_with("# made by: benches/main_job.sh --summary-only "), "{text}");
    assert_eq!(lines[1], format!("# {}", nejit::corner::caveat_at(150.0).unwrap()));
    assert_eq!(text.matches("# models extrapolated").count(), 1);
    has_lines(
        &text,
        &[
            "cores used                       2",
            "ngspice CPU                      3600.0 s",
            "CPU / cores                      1800.0 s",
            "cold wall / (CPU / cores)        1.333",
            "warm / cold                      0.0027",
            "CPU-hours                        1.000",
            "ngspice jobs, warm run           0 ran, 724 cached, 0 merged, 0 failed",
            "corners skipped                  none",
            "ss_125C_1v08            125 C      1        640     1200.0",
            "ss_150C_1v08            150 C      1        660     1240.0",
            "ss_m40C_1v08            -40 C      1        620     1160.0",
        ],
    );
}

#[test]
fn a_skipped_corner_is_named() {
    let cold = Copy::of("cold").replace("run.txt", "corner ss_125C_1v08: run\n", "corner ss_125C_1v08: run\ncorner nokit_hot: skipped, because corners/nokit_hot.toml sets ready = false\n");
    has_lines(&passed(&summary(cold.path(), &case("warm"), &[])), &["corners skipped                  nokit_hot"]);
}

#[test]
fn garbled_or_missing_totals_fail() {
    failed(&summary(&case("garbled"), &case("warm"), &[]), "does not end with an ngspice line that can be read");
    failed(&summary(&case("unclosed"), &case("warm"), &[]), "does not end with an ngspice line that can be read");
    failed(&summary(&case("missing"), &case("warm"), &[]), "run.txt is missing");
    failed(&summary(&case("cold"), &case("missing"), &[]), "run.txt is missing");
    failed(&summary(&case("bad_cell"), &case("warm"), &[]), "cell line that can't be read");
}

#[test]
fn garbled_or_missing_corner_reports_fail() {
    let missing = Copy::of("cold").remove("characterise_run_ss_m40C_1v08.txt");
    failed(&summary(missing.path(), &case("warm"), &[]), "characterise_run_ss_m40C_1v08.txt is missing");

    let unclosed = Copy::of("cold").replace(HOT_REPORT, &format!("{HOT_CLOSING}\n"), "");
    failed(&summary(unclosed.path(), &case("warm"), &[]), "characterise_run_ss_125C_1v08.txt does not end with an ngspice line");

    let garbled = Copy::of("cold").replace(HOT_REPORT, "1200.0 CPU s", "1200,0 CPU s");
    failed(&summary(garbled.path(), &case("warm"), &[]), "ngspice line that can't be read");

    let colonless = Copy::of("cold").replace(HOT_REPORT, "ngspice: 240 ran", "ngspice 240 ran");
    failed(&summary(colonless.path(), &case("warm"), &[]), "ngspice line that can't be read");

    let colonless = Copy::of("cold").replace(HOT_REPORT, "sg13g2_lgcp_1 ss_125C_1v08: 652", "sg13g2_lgcp_1 ss_125C_1v08 652");
    failed(&summary(colonless.path(), &case("warm"), &[]), "cell line that can't be read");

    let headless = Copy::of("cold").replace(HOT_REPORT, "# corner ss_125C_1v08 (", "# corner (");
    failed(&summary(headless.path(), &case("warm"), &[]), "has no '# corner ss_125C_1v08' line");

    let cell_line = "sg13g2_lgcp_1 ss_125C_1v08: 652 table points evaluated in 640 s, 1200 s of ngspice CPU\n";
    let cellless = Copy::of("cold").replace(HOT_REPORT, cell_line, "");
    failed(&summary(cellless.path(), &case("warm"), &[]), "gives no CPU for any cell");
}

#[test]
fn garbled_arguments_fail() {
    let run = |cores: &str, cold: &str, warm: &str| {
        script().arg("--summary-only").arg(case("cold")).arg(case("warm")).args([cores, cold, warm]).output().unwrap()
    };
    failed(&run("0", "2400", "6.5"), "cores must be a positive count, not '0'");
    failed(&run("two", "2400", "6.5"), "cores must be a positive count, not 'two'");
    failed(&run("2", "0", "6.5"), "cold wall time must be a positive number, not '0'");
    failed(&run("2", "2400", "6,5"), "warm wall time must be a positive number, not '6,5'");
    failed(&run("2", "2400", ""), "warm wall time must be a positive number, not ''");

    let short = script().arg("--summary-only").arg(case("cold")).arg(case("warm")).args(["2", "2400"]).output().unwrap();
    assert_eq!(short.status.code(), Some(2));
}

#[test]
fn a_cold_run_without_cpu_or_a_warm_run_that_ran_fails() {
    failed(&summary(&case("zero_cpu"), &case("warm"), &[]), "ngspice CPU is 0.0 s");
    failed(&summary(&case("cold"), &case("warm_ran"), &[]), "warm run: 1 decks ran");
}

#[test]
fn a_failed_job_or_a_left_out_cell_fails() {
    let cold = Copy::of("cold").replace("run.txt", "0 failed, 3600.0", "1 failed, 3600.0");
    failed(&summary(cold.path(), &case("warm"), &[]), "cold run: 1 ngspice jobs failed");

    let warm = Copy::of("warm").replace("run.txt", "0 failed, 0.0", "1 failed, 0.0");
    failed(&summary(&case("cold"), warm.path(), &[]), "warm run: 1 ngspice jobs failed");

    let left_out = Copy::of("cold").replace("run.txt", "left out: none", "left out: sg13g2_lgcp_1 at ss_125C_1v08 left out: 1 centre past 5 % or 2 ps");
    failed(&summary(left_out.path(), &case("warm"), &[]), "left cells out");
}

#[test]
fn a_warm_run_over_other_corners_fails() {
    let (_, warm) = two_corners();
    failed(&summary(&case("cold"), warm.path(), &[]), "the warm run characterised ss_125C_1v08 ss_m40C_1v08");
}

#[test]
fn corner_reports_must_add_up_to_the_run() {
    // three corner lines and run.txt, each rounded to 0.1 s
    let within = Copy::of("cold").replace("run.txt", COLD_TOTAL, &COLD_TOTAL.replace("3600.0", "3600.2"));
    passed(&summary(within.path(), &case("warm"), &[]));
    let past = Copy::of("cold").replace("run.txt", COLD_TOTAL, &COLD_TOTAL.replace("3600.0", "3600.3"));
    failed(&summary(past.path(), &case("warm"), &[]), "the corners' reports give 3600.0 CPU s and run.txt 3600.3 s");

    // one cell line rounded to 1 s, the ngspice line to 0.1 s
    let edited = |closing: &str, total: &str| {
        Copy::of("cold")
            .replace(HOT_REPORT, HOT_CLOSING, &HOT_CLOSING.replace("1200.0", closing))
            .replace("run.txt", COLD_TOTAL, &COLD_TOTAL.replace("3600.0", total))
    };
    let within = edited("1200.5", "3600.5");
    passed(&summary(within.path(), &case("warm"), &[]));
    let past = edited("1200.6", "3600.6");
    failed(&summary(past.path(), &case("warm"), &[]), "its ngspice line gives 1200.6 CPU s and its cell lines 1200 s");
}

#[test]
fn a_hot_corner_without_its_caveat_fails() {
    let mut warm = Copy::of("warm");
    for corner in ["ss_125C_1v08", "ss_m40C_1v08"] {
        warm = warm
            .replace("run.txt", &format!("corner {corner}: run\n"), "")
            .replace("run.txt", &format!("corner {corner}: characterised, 0 cells left out, report reports/characterise_run_{corner}.txt\n"), "");
    }
    failed(&summary(&case("no_caveat"), warm.path(), &[]), "corner ss_150C_1v08 runs at 150 C and carries no '# models extrapolated' line");

    let wrong = Copy::of("cold").replace("characterise_run_ss_150C_1v08.txt", "runs them at 150 C", "runs them at 125 C");
    failed(&summary(wrong.path(), &case("warm"), &[]), "runs at 150 C and carries no '# models extrapolated' line for it");

    // 125 C needs no caveat, 126 C does
    let just_hot = Copy::of("cold").replace(HOT_REPORT, "(1.08 V, 125 C)", "(1.08 V, 126 C)");
    failed(&summary(just_hot.path(), &case("warm"), &[]), "runs at 126 C and carries no '# models extrapolated' line");
}

#[test]
fn committed_reports_of_two_corners() {
    let (cold, warm) = two_corners();
    let text = passed(&summary(cold.path(), warm.path(), &["--full-reports", "tests/cases/bench/full"]));
    assert_eq!(text.matches("# models extrapolated").count(), 0);
    has_lines(&text, COMMITTED);

    let alone = passed(&script().args(["--committed-only", "tests/cases/bench/full", "ss_125C_1v08", "ss_m40C_1v08"]).output().unwrap());
    assert_eq!(alone.lines().next(), Some("# made by: benches/main_job.sh --committed-only tests/cases/bench/full ss_125C_1v08 ss_m40C_1v08"));
    has_lines(&alone, COMMITTED);
}

const COMMITTED: &[&str] = &[
            "ngspice CPU of the committed characterisation reports in tests/cases/bench/full at ss_125C_1v08 ss_m40C_1v08",
            "     2     3110.5  tests/cases/bench/full/characterise_ss_125C_1v08.txt",
            "     3     8840.7  tests/cases/bench/full/characterise_added_ss_125C_1v08.txt",
            "     1     1287.6  tests/cases/bench/full/characterise_latch_ss_125C_1v08.txt",
            "     1    24084.3  tests/cases/bench/full/characterise_scan_ss_125C_1v08.txt",
            "          37323.1  ss_125C_1v08, 4 reports",
            "     6      370.4  tests/cases/bench/full/characterise_ss_m40C_1v08.txt",
            "     4    18072.0  tests/cases/bench/full/characterise_first_ss_m40C_1v08.txt *",
            "     1       52.8  tests/cases/bench/full/characterise_latch_ss_m40C_1v08.txt",
            "     1    28401.4  tests/cases/bench/full/characterise_scan_ss_m40C_1v08.txt",
            "          46896.6  ss_m40C_1v08, 4 reports",
            "* stopped before its ngspice line, so its cell lines are summed",
            "ngspice CPU, all corners         84219.7 s",
            "CPU-hours, all corners           23.394",
];

#[test]
fn a_missing_or_garbled_committed_report_fails() {
    failed(&summary(&case("cold"), &case("warm"), &["--full-reports", "tests/cases/bench/full"]), "full/characterise_ss_150C_1v08.txt is missing");
    let alone = |args: &[&str]| script().arg("--committed-only").args(args).output().unwrap();
    failed(&alone(&["tests/cases/bench/full", "ss_125C_1v08", "ss_150C_1v08"]), "full/characterise_ss_150C_1v08.txt is missing");
    failed(&alone(&["tests/cases/bench/nokit", "ss_125C_1v08"]), "report folder tests/cases/bench/nokit is missing");
    assert_eq!(alone(&["tests/cases/bench/full"]).status.code(), Some(2));

    let (cold, warm) = two_corners();
    let full = |name: &str, from: &str, to: &str| Copy::of("full").replace(name, from, to);
    let run = |full: &Copy| summary(cold.path(), warm.path(), &["--full-reports", full.path().to_str().unwrap()]);

    let missing = Copy::of("full").remove("characterise_ss_m40C_1v08.txt");
    failed(&run(&missing), "characterise_ss_m40C_1v08.txt is missing");

    // two cell lines rounded to 1 s against 3111 s
    let closing = "0 failed, 3110.5 CPU s";
    passed(&run(&full("characterise_ss_125C_1v08.txt", closing, "0 failed, 3112.0 CPU s")));
    failed(&run(&full("characterise_ss_125C_1v08.txt", closing, "0 failed, 3112.1 CPU s")), "its ngspice line gives 3112.1 CPU s and its cell lines 3111 s");

    failed(&run(&full("characterise_latch_ss_125C_1v08.txt", "# corner ss_125C_1v08", "# corner ss_m40C_1v08")), "has no '# corner ss_125C_1v08' line");
    failed(&run(&full("characterise_scan_ss_m40C_1v08.txt", "28401 s of ngspice CPU", "28401 s of CPU")), "cell line that can't be read");
}

#[test]
fn the_benchmark_checks_its_options_before_it_builds() {
    // without cargo and ngspice on the path, a check that let these through would stop at the tools
    let run = |args: &[&str]| script().env("PATH", "/usr/bin:/bin").args(args).output().unwrap();
    failed(&run(&["-j", "0"]), "-j takes a positive count, not '0'");
    failed(&run(&["-j", "two"]), "-j takes a positive count, not 'two'");
    failed(&run(&["--cells", "cells/nokit.list"]), "cell list cells/nokit.list is missing");
    assert_eq!(run(&["--corners", "corners"]).status.code(), Some(2));
    failed(&run(&["--full-reports", "tests/cases/bench/nokit"]), "report folder tests/cases/bench/nokit is missing");
    failed(&run(&["-j", "2", "--full-reports", "tests/cases/bench/full"]), "characterise_ss_150C_1v08.txt is missing");
    failed(&run(&["-j", "2"]), "cargo is not on PATH");
}
