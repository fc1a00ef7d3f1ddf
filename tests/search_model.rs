mod common;

use nejit::cells::bench::{search_body, search_outcomes, Found, Outcome, Search, SearchPoint, Start, NEAR_BRACKET, RESOLUTION, STEPS};
use nejit::cells::{pushout_trial, stay_off_trial, stay_on_trial};
use nejit::deck::{num, render};
use nejit::pool::{Job, Pool, PoolConfig};
use std::time::Duration;

// The search deck run on curves of known root: the B source `c` holds the
// measured quantity as a function of `offset`, so each trial costs a few
// milliseconds and the limit is known exactly.

const DELAY: f64 = 300e-12;

// one deck at a time in this process, so that getrusage of the children sees
// only the deck under test
static ONE_DECK: std::sync::Mutex<()> = std::sync::Mutex::new(());

fn search(curve: &str, trial: Vec<String>, reference: bool) -> (String, Search) {
    let search = Search {
        sources: String::new(),
        params: vec![],
        loads: vec![],
        tstop: "1n".into(),
        tmax: 0.1e-9,
        reference: if reference { vec!["unused".into()] } else { vec![] },
        reference_params: vec![],
        trial,
        may_fail: vec![],
        relaxed: 3e-9,
        guess: 0.2e-9,
        floor: -3e-9,
        ramp_after: None,
    };
    (curve.to_string(), search)
}

fn run(model: &(String, Search), points: &[SearchPoint], steps: usize) -> anyhow::Result<Vec<Outcome>> {
    Ok(run_with_records(model, points, steps)?.0)
}

/// The outcomes, with the transients and CPU that the pool recorded for the
/// deck and the CPU of all its children from getrusage.
fn run_with_records(model: &(String, Search), points: &[SearchPoint], steps: usize) -> anyhow::Result<(Vec<Outcome>, usize, f64, f64)> {
    let (curve, search) = model;
    let root = common::root();
    let point_template = std::fs::read_to_string(root.join("decks/search_point.sp")).unwrap();
    let deck_template = std::fs::read_to_string(root.join("tests/cases/search/model.sp")).unwrap();
    let over_template = std::fs::read_to_string(root.join("decks/search_over.sp")).unwrap();
    let (body, expect) = search_body(&point_template, &over_template, search, points, steps)?;
    let deck = render(&deck_template, &[("offset", num(search.relaxed)), ("curve", curve.clone()), ("body", body)])?;
    let _one = ONE_DECK.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let build = tempfile::tempdir().unwrap();
    let pool = Pool::new(PoolConfig::new(build.path(), 1, Duration::from_secs(120)))?;
    let job = Job { label: "model search".into(), deck, may_fail: search.may_fail.clone(), expect };
    let log = pool.run(std::slice::from_ref(&job)).pop().unwrap()?;
    let outcomes = search_outcomes(&job.label, &log, points)?;
    let record = pool.records().pop().unwrap();
    Ok((outcomes, record.transients, record.cpu_seconds, pool.stats().cpu_seconds))
}

fn point(start: Start, reference: bool) -> SearchPoint {
    SearchPoint { params: vec![], start, reference: reference.then_some(DELAY) }
}

fn limit(outcome: &Outcome) -> f64 {
    match outcome.found {
        Found::Limit(limit) => limit,
        Found::Accepted => panic!("accepted where a limit was wanted"),
    }
}

/// The written limit is the passing end of a bracket of one resolution.
fn assert_brackets(found: f64, root: f64) {
    assert!(found >= root && found <= root + RESOLUTION * 1.01, "limit {:.3} ps against root {:.3} ps", found * 1e12, root * 1e12);
}

// push-out of a setup arc: delay = d0 + a / (offset - t0), value lost below t0,
// 5 % push-out at 250 ps
fn convex() -> ((String, Search), f64) {
    let (t0, root) = (100e-12, 250e-12);
    let a = 0.05 * DELAY * (root - t0);
    let curve = format!("bc c 0 v={{offset > {t0:e} ? {DELAY:e} + {a:e} / (offset - {t0:e}) : 1}}");
    (search(&curve, pushout_trial(&["meas tran trial find v(c) at=0.5n".into()], "1"), true), root)
}

#[test]
fn a_convex_push_out_closes_from_a_near_bracket_and_from_afar() {
    let (model, root) = convex();
    let points = [point(Start::Near { guess: root + 5e-12, width: NEAR_BRACKET }, true), point(Start::Near { guess: root - 6e-12, width: NEAR_BRACKET }, true), point(Start::Chained, true)];
    let (outcomes, transients, cpu, children) = run_with_records(&model, &points, STEPS).unwrap();
    for outcome in &outcomes {
        assert_brackets(limit(outcome), root);
    }
    println!("trials: {:?}", outcomes.iter().map(|o| o.trials).collect::<Vec<_>>());
    // the pool counts the transients in the log and reads the CPU from wait4;
    // the deck counts its own trials, and getrusage sums the children of this
    // process since the pool started, which is this deck's ngspice alone
    assert_eq!(transients, outcomes.iter().map(|o| o.trials).sum::<usize>());
    assert!(cpu > 0.0 && (cpu - children).abs() <= 0.01 + 0.01 * children, "{cpu} s against {children} s");
    // two to prove the bracket, then secant steps; halving alone takes six
    // from 16 ps, and the lost values below 100 ps force halving from afar
    assert!(outcomes[0].trials <= 6, "{outcomes:?}");
    assert!(outcomes[1].trials <= 7, "{outcomes:?}");
    assert!(outcomes[2].trials <= 14, "{outcomes:?}");
}

// the peak of a gated output against the offset: a runt below the edge of a
// full pulse, passing under 10 % of the supply
#[test]
fn a_stay_off_arc_steps_on_the_peak() {
    let (vdd, centre, width) = (1.08, 180e-12, 2e-12);
    let root = centre + width * 9f64.ln();
    let curve = format!("bc c 0 v={{{vdd} / (1 + exp((offset - {centre:e}) / {width:e}))}}");
    let model = search(&curve, stay_off_trial("meas tran peak find v(c) at=0.5n", 0.1 * vdd, vdd), false);
    let points = [point(Start::Near { guess: root + 4e-12, width: NEAR_BRACKET }, false), point(Start::Near { guess: root - 7e-12, width: NEAR_BRACKET }, false)];
    let outcomes = run(&model, &points, STEPS).unwrap();
    for outcome in &outcomes {
        assert_brackets(limit(outcome), root);
    }
    println!("trials: {:?}", outcomes.iter().map(|o| o.trials).collect::<Vec<_>>());
    assert!(outcomes.iter().all(|o| o.trials <= 8), "{outcomes:?}");
}

#[test]
fn a_search_that_runs_out_of_steps_fails_its_point() {
    let (model, _) = convex();
    let error = run(&model, &[point(Start::Chained, true)], 2).unwrap_err().to_string();
    assert!(error.contains("closed only to"), "{error}");
    // a bracket that can never be proved fails too
    let flat = search("bc c 0 v=1", pushout_trial(&["meas tran trial find v(c) at=0.5n".into()], "1"), true);
    let error = run(&flat, &[point(Start::Near { guess: 0.0, width: NEAR_BRACKET }, true)], STEPS).unwrap_err().to_string();
    assert!(error.contains("found no passing and failing offsets"), "{error}");
}

// a margin that is straight in the offset, with its root at `root`
fn straight(root: f64) -> (String, Search) {
    let curve = format!("bc c 0 v={{{DELAY:e} * (1 + 0.05 * exp(({root:e} - offset) / 5e-12))}}");
    search(&curve, pushout_trial(&["meas tran trial find v(c) at=0.5n".into()], "1"), true)
}

#[test]
fn a_centre_just_inside_the_bound_is_accepted_and_one_just_past_it_is_searched() {
    let (estimate, bound) = (200e-12, 5e-12);
    let centre = point(Start::Centre { estimate, bound }, true);
    for (root, accepted) in [
        (estimate + bound - 0.1e-12, true),
        (estimate + bound + 0.1e-12, false),
        (estimate - bound + 0.1e-12, true),
        (estimate - bound - 0.1e-12, false),
    ] {
        let outcome = run(&straight(root), std::slice::from_ref(&centre), STEPS).unwrap()[0];
        if accepted {
            assert_eq!(outcome, Outcome { found: Found::Accepted, trials: 2 }, "root {:.2} ps", root * 1e12);
        } else {
            assert_brackets(limit(&outcome), root);
        }
    }
    // a grid point is never accepted, even with its first bracket holding
    let outcome = run(&straight(estimate), &[point(Start::Near { guess: estimate, width: NEAR_BRACKET }, true)], STEPS).unwrap()[0];
    assert_brackets(limit(&outcome), estimate);
}

// the trough of an output that must hold its high level: a dip below the
// edge of a full fall, passing above 90 % of the supply
#[test]
fn a_stay_on_arc_steps_on_the_trough() {
    let (vdd, centre, width) = (1.08, 180e-12, 2e-12);
    let root = centre + width * 9f64.ln();
    let curve = format!("bc c 0 v={{{vdd} / (1 + exp(({centre:e} - offset) / {width:e}))}}");
    let model = search(&curve, stay_on_trial("meas tran trough find v(c) at=0.5n", 0.1 * vdd, vdd), false);
    let points = [point(Start::Near { guess: root + 4e-12, width: NEAR_BRACKET }, false), point(Start::Near { guess: root - 7e-12, width: NEAR_BRACKET }, false)];
    let outcomes = run(&model, &points, STEPS).unwrap();
    for outcome in &outcomes {
        assert_brackets(limit(outcome), root);
    }
    println!("trials: {:?}", outcomes.iter().map(|o| o.trials).collect::<Vec<_>>());
    assert!(outcomes.iter().all(|o| o.trials <= 8), "{outcomes:?}");
}

// another start of a table tried at the greatest limit so far: just above its
// own root it is accepted in one trial, just below it and far below it the
// search goes up to its root, counting the first trial
#[test]
fn another_start_is_accepted_above_its_root_and_searched_up_from_below() {
    let (model, root) = convex();
    let width = 4e-12;
    let points = [
        point(Start::Over { at: root + 0.1e-12, width }, true),
        point(Start::Over { at: root - 0.1e-12, width }, true),
        point(Start::Over { at: root - 30e-12, width }, true),
    ];
    let outcomes = run(&model, &points, STEPS).unwrap();
    assert_eq!((outcomes[0].found, outcomes[0].trials), (Found::Accepted, 1));
    for outcome in &outcomes[1..] {
        assert_brackets(limit(outcome), root);
        assert!(outcome.trials >= 3, "{outcome:?}");
    }
    assert!(run(&model, &[point(Start::Over { at: root, width: 0.0 }, true)], STEPS).is_err(), "a bracket of no width");
}
