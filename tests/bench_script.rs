use std::path::Path;
use std::process::{Command, Output};

fn summary(cold: &str, warm: &str) -> Output {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let cases = root.join("tests/cases/bench");
    Command::new("bash")
        .arg(root.join("benches/main_job.sh"))
        .arg("--summary-only")
        .arg(cases.join(cold))
        .arg(cases.join(warm))
        .args(["2", "2400", "6.5"])
        .output()
        .expect("bash runs")
}

fn refused(cold: &str, warm: &str, reason: &str) {
    let output = summary(cold, warm);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{cold} with {warm} passed");
    assert!(stderr.contains(reason), "{cold} with {warm} failed for another reason: {stderr}");
}

#[test]
fn figures_of_a_cold_and_a_warm_run() {
    let output = summary("cold", "warm");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8_lossy(&output.stdout);
    let lines: Vec<&str> = text.lines().collect();
    assert!(lines[0].starts_with("# models extrapolated above 125 C"));
    assert_eq!(text.matches("# models extrapolated").count(), 1);
    for expected in [
        "CPU / cores                      1800.0 s",
        "cold wall / (CPU / cores)        1.333",
        "warm / cold                      0.0027",
        "CPU-hours                        1.000",
        "ngspice jobs, warm run           0 ran, 724 cached, 0 merged, 0 failed",
        "ss_150C_1v08            150 C      1        660       1240",
        "ss_m40C_1v08            -40 C      1        620       1160",
    ] {
        assert!(lines.contains(&expected), "no line {expected:?} in\n{text}");
    }
}

#[test]
fn garbled_or_missing_totals_fail() {
    refused("garbled", "warm", "does not end with an ngspice line that can be read");
    refused("unclosed", "warm", "does not end with an ngspice line that can be read");
    refused("missing", "warm", "run.txt is missing");
    refused("bad_cell", "warm", "cell line that can't be read");
}

#[test]
fn a_cold_run_without_cpu_or_a_warm_run_that_ran_fails() {
    refused("zero_cpu", "warm", "ngspice CPU is 0.0 s");
    refused("cold", "warm_ran", "warm run: 1 decks ran");
}

#[test]
fn a_hot_corner_without_its_caveat_fails() {
    refused("no_caveat", "warm", "carries no '# models extrapolated' line");
}
