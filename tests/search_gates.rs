use nejit::cells::bench::{search_outcomes, Found, Gate, Outcome, SearchFailure, SearchPoint, Start, NEAR_BRACKET};
use nejit::parse::parse_log;
use std::path::Path;

// Logs of decks/search_point.sp run by ngspice on model curves; each case's
// deck lies beside its log in tests/cases/search.

fn read(case: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/search").join(format!("{case}.log"));
    std::fs::read_to_string(&path).unwrap_or_else(|_| panic!("{} is missing", path.display()))
}

fn outcomes(case: &str, text: &str, start: Start) -> anyhow::Result<Vec<Outcome>> {
    let log = parse_log(text, &[]).map_err(|error| anyhow::anyhow!("{case}: {error}"))?;
    let point = SearchPoint { params: vec![("slew_c".into(), 0.174e-9)], start, reference: Some(300e-12) };
    search_outcomes(case, &log, &[point])
}

fn near(guess: f64, width: f64) -> Start {
    Start::Near { guess, width }
}

/// The gate that failed the point; a point that passed fails the test with `says`.
fn gate(case: &str, start: Start, says: &str) -> Gate {
    match outcomes(case, &read(case), start) {
        Ok(found) => panic!("{says}: {case} gave {found:?}"),
        Err(error) => match error.downcast::<SearchFailure>() {
            Ok(failure) => failure.gate,
            Err(error) => panic!("{case} failed on something other than a gate: {error:#}"),
        },
    }
}

#[test]
fn a_search_that_passes_down_to_its_floor_is_unproved() {
    // every trial passes, so the bracket slides to the floor and shrinks to nothing
    let failed = gate("unproved_passing", near(-2.99e-9, NEAR_BRACKET), "the search of an unproved bracket passed");
    assert_eq!(failed, Gate::Unproved { trials: 11 }, "the search of an unproved bracket passed");
}

#[test]
fn a_search_that_never_passes_is_unproved() {
    let failed = gate("unproved_failing", near(0.0, NEAR_BRACKET), "the search of an unproved bracket passed");
    assert_eq!(failed, Gate::Unproved { trials: 10 }, "the search of an unproved bracket passed");
}

#[test]
fn a_bracket_just_past_a_quarter_picosecond_fails() {
    let failed = gate("closed_just_past", near(200e-12, 0.5003e-12), "a bracket wider than 0.25 ps passed");
    assert_eq!(failed, Gate::Unclosed { width: 0.2503e-12, trials: 3 }, "a bracket wider than 0.25 ps passed");
}

#[test]
fn a_search_out_of_steps_fails() {
    let failed = gate("out_of_steps", Start::Chained, "a bracket wider than 0.25 ps passed");
    assert_eq!(failed, Gate::Unclosed { width: 62.9713e-12, trials: 4 }, "a bracket wider than 0.25 ps passed");
}

#[test]
fn a_bracket_closed_to_a_quarter_picosecond_gives_its_passing_end() {
    for (case, limit, width) in [("closed_just_within", 200e-12, 0.5002e-12), ("closed_at_resolution", 200.25e-12, 0.5002e-12)] {
        let found = outcomes(case, &read(case), near(200e-12, width)).unwrap_or_else(|error| panic!("{case}: {error:#}"));
        assert_eq!(found, vec![Outcome { found: Found::Limit(limit), trials: 3 }], "{case}");
    }
}

#[test]
fn a_log_without_a_line_of_the_search_fails() {
    let text = read("closed_just_within");
    for suffix in ["proved", "accepted", "limit", "width", "trials"] {
        let cut: String = text.lines().filter(|line| !line.starts_with(&format!("s0_{suffix} "))).map(|line| format!("{line}\n")).collect();
        assert_ne!(cut, text);
        let error = outcomes("cut", &cut, near(200e-12, 0.5002e-12)).expect_err(suffix);
        assert!(error.to_string().contains(&format!("s0_{suffix} is missing")), "{error:#}");
    }
    let garbled = text.replace("s0_proved = 1", "s0_proved = 0.5");
    assert!(outcomes("garbled", &garbled, near(200e-12, 0.5002e-12)).unwrap_err().downcast::<SearchFailure>().is_err());
}
