mod common;

use nejit::cells::bench::{search_outcomes, Bench, Found, Search, SearchPoint, Start, RESOLUTION, STEPS};
use nejit::cells::{self, ConstraintSpec, Searcher};

// Searches on sg13g2_dfrbp_1 at ss_125C_1v08 with the kit's models.

const CELL: &str = "sg13g2_dfrbp_1";

fn spec(bench: &Bench, pin: &str, kind: &str, table: &str) -> ConstraintSpec {
    cells::plan(bench).expect("plan").constraints.into_iter().find(|s| s.pin == pin && s.kind == kind && s.table == table).expect("constraint")
}

fn params(point: (f64, f64)) -> Vec<(String, f64)> {
    vec![("slew_c".into(), point.0), ("slew_r".into(), point.1)]
}

/// A centre around `estimate`, searched in its own deck, with the levels of
/// Q at the end of its trials.
fn centre(bench: &Bench, spec: &ConstraintSpec, point: (f64, f64), estimate: f64, bound: f64) -> (Found, usize, Vec<f64>) {
    let searcher = Searcher::new(bench, spec);
    let reference = searcher.reference_values(0, &[point]).expect("reference")[0];
    let points = [SearchPoint { params: params(point), start: Start::Centre { estimate, bound }, reference }];
    let job = bench.search_job("centre case", &spec.search, &points, STEPS).expect("deck");
    let log = bench.pool.run(std::slice::from_ref(&job)).pop().unwrap().expect("centre search");
    let outcome = search_outcomes(&job.label, &log, &points).expect("outcome")[0];
    (outcome.found, outcome.trials, log.all("final"))
}

// a centre is accepted when its estimate lies within the bound of the limit,
// searched in full when it does not, and found again when its first trials
// lose the stored value
fn two_trials(kind: &str, table: &str) {
    let (kit, corner, pool, _build) = common::setup("ss_125C_1v08", 2);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), CELL).expect("bench");
    let spec = spec(&bench, "D", kind, table);
    let point = (0.174e-9, 0.174e-9);
    let limit = cells::constraint_values(&bench, &spec, &[point]).expect("full search")[0];
    let bound = 1e-12;
    let half = corner.vdd / 2.0;
    println!("{kind} {table}: limit {:.2} ps", limit * 1e12);

    let (found, trials, _) = centre(&bench, &spec, point, limit - RESOLUTION / 2.0, bound);
    assert_eq!((found, trials), (Found::Accepted, 2), "estimate within the bound");

    let (found, trials, _) = centre(&bench, &spec, point, limit + 3.0 * bound, bound);
    let Found::Limit(again) = found else { panic!("an estimate 3 ps high was accepted") };
    assert!((again - limit).abs() <= RESOLUTION * 1.01 + 0.1e-12, "{:.2} ps against {:.2} ps", again * 1e12, limit * 1e12);
    assert!(trials > 2);

    // 200 ps short, D reaches the cell on the wrong side of the clock edge and
    // Q never rises on the two first trials
    let (found, trials, finals) = centre(&bench, &spec, point, limit - 200e-12, bound);
    assert!(finals.len() >= 2 && finals[..2].iter().all(|q| *q < half), "the value was not lost: {finals:?}");
    let Found::Limit(again) = found else { panic!("an estimate 200 ps low was accepted") };
    assert!((again - limit).abs() <= RESOLUTION * 1.01 + 0.1e-12, "{:.2} ps against {:.2} ps", again * 1e12, limit * 1e12);
    println!("{kind} {table}: 200 ps low found again in {trials} trials");
}

#[test]
fn two_trials_on_a_setup_arc() {
    two_trials("setup_rising", "rise_constraint");
}

#[test]
fn two_trials_on_a_hold_arc() {
    two_trials("hold_rising", "fall_constraint");
}

// the relaxed run is shared by points of equal related slew; one run per point,
// with the point's own constrained slew, must agree within 0.1 ps
#[test]
fn the_shared_reference_equals_a_per_point_one() {
    let (kit, corner, pool, _build) = common::setup("ss_125C_1v08", 2);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), CELL).expect("bench");
    let slews = [0.0186e-9, 0.6408e-9, 2.5074e-9];
    for (pin, kind, table) in [
        ("D", "setup_rising", "rise_constraint"),
        ("D", "setup_rising", "fall_constraint"),
        ("D", "hold_rising", "rise_constraint"),
        ("D", "hold_rising", "fall_constraint"),
        ("RESET_B", "recovery_rising", "rise_constraint"),
    ] {
        let spec = spec(&bench, pin, kind, table);
        assert_eq!(spec.search.reference_params, vec!["slew_r".to_string()]);
        let shared = Searcher::new(&bench, &spec);
        let mut per_point: Search = spec.search.clone();
        per_point.reference_params = vec!["slew_c".into(), "slew_r".into()];
        let points: Vec<(f64, f64)> = slews.iter().flat_map(|c| slews.iter().map(move |r| (*c, *r))).collect();
        let keys: Vec<Vec<(String, f64)>> = points.iter().map(|p| params(*p)).collect();
        let own = bench.references(&format!("{kind} {table} per-point reference"), &per_point, &keys).expect("per-point references");
        let common_values = shared.reference_values(0, &points).expect("shared references");
        let mut worst: f64 = 0.0;
        for ((point, own), common_value) in points.iter().zip(&own).zip(&common_values) {
            let difference = common_value.expect("a reference") - own;
            println!("{kind} {table} at {:.4}/{:.4} ns: shared {:.3} ps, own {:.3} ps", point.0 * 1e9, point.1 * 1e9, common_value.unwrap() * 1e12, own * 1e12);
            worst = worst.max(difference.abs());
        }
        println!("{kind} {table}: worst difference {:.3} ps", worst * 1e12);
        assert!(worst < 0.1e-12, "{kind} {table}: {:.3} ps", worst * 1e12);
    }
}

// review row 32: the latch's setup is judged on D to Q, which starts at the
// constrained pin, so its relaxed run is keyed by both slews. The keyed run
// equals one run per point, and a run shared over the constrained slew would
// be off by far more than the 5 % push-out
#[test]
fn the_latch_reference_follows_the_constrained_slew() {
    let (kit, corner, pool, _build) = common::setup("ss_125C_1v08", 2);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), "sg13g2_dlhq_1").expect("bench");
    let slews = [0.0186e-9, 0.6408e-9, 2.5074e-9];
    let points: Vec<(f64, f64)> = slews.iter().flat_map(|c| slews.iter().map(move |r| (*c, *r))).collect();
    for table in ["rise_constraint", "fall_constraint"] {
        let spec = spec(&bench, "D", "setup_falling", table);
        assert_eq!(spec.search.reference_params, vec!["slew_c".to_string(), "slew_r".to_string()]);
        let keyed = Searcher::new(&bench, &spec).reference_values(0, &points).expect("keyed references");
        let keys: Vec<Vec<(String, f64)>> = points.iter().map(|p| params(*p)).collect();
        let own = bench.references(&format!("setup_falling {table} per-point reference"), &spec.search, &keys).expect("per-point references");
        let mut worst: f64 = 0.0;
        for ((point, keyed), own) in points.iter().zip(&keyed).zip(&own) {
            let keyed = keyed.expect("a reference");
            println!("{table} at {:.4}/{:.4} ns: keyed {:.3} ps, own {:.3} ps", point.0 * 1e9, point.1 * 1e9, keyed * 1e12, own * 1e12);
            worst = worst.max((keyed - own).abs());
        }
        assert!(worst < 0.1e-12, "{table}: {:.3} ps", worst * 1e12);
        let at = |constrained: f64| keyed[points.iter().position(|p| *p == (constrained, slews[1])).expect("point")].expect("a reference");
        let spread = at(slews[2]) / at(slews[0]) - 1.0;
        println!("{table}: D to Q moves by {:.1} % over the constrained slews", spread * 100.0);
        assert!(spread > 0.05);
    }
}
