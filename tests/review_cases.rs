mod common;

use nejit::cells::{self, bench::Bench, constraint_values, ConstraintSpec};

// Each case runs the product's search and a search that only asks for the
// stored value, at one table point, and shows that the product's limit is the
// stricter of the two.

fn limits(cell: &str, kind: &str, table: &str, pin: &str, weaker: &[&str], point: (f64, f64)) -> (f64, f64) {
    let (kit, corner, pool, _build) = common::setup("ss_125C_1v08", 2);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), cell).expect("bench");
    let plan = cells::plan(&bench).expect("plan");
    let spec: ConstraintSpec = plan
        .constraints
        .iter()
        .find(|s| s.kind == kind && s.table == table && s.pin == pin)
        .expect("constraint")
        .clone();
    let mut stored_only = spec.clone();
    // the stored value alone gives no margin to step on, so that search halves
    stored_only.search.trial = weaker.iter().map(|l| l.to_string()).chain(["let lost = 1".to_string(), "let margin = 0".to_string()]).collect();
    let before = pool.stats().cpu_seconds;
    let product = constraint_values(&bench, &spec, &[point]).expect("product search")[0];
    println!("{cell} {pin} {kind} {table}: one point took {:.1} s of ngspice CPU", pool.stats().cpu_seconds - before);
    let weak = constraint_values(&bench, &stored_only, &[point]).expect("stored-value search")[0];
    println!("{cell} {pin} {kind} {table}: product {:.1} ps, stored value only {:.1} ps", product * 1e12, weak * 1e12);
    (product, weak)
}

// review case 27: GATE falling just before CLK rises lets a runt through GCLK
// while the latch still settles to 0
#[test]
fn clock_gate_setup_keeps_runt_pulses_off_gclk() {
    let (product, weak) = limits(
        "sg13g2_lgcp_1",
        "setup_rising",
        "fall_constraint",
        "GATE",
        &["meas tran final find v(gclk) at=9.9n", "let pass = final lt 0.54"],
        (0.0186e-9, 0.0186e-9),
    );
    assert!(product >= weak, "the runt bound made setup looser");
}

// review case 28: a clock pulse just over the bisection limit stores the value
// late, which the pulse-width limit must not accept
#[test]
fn pulse_width_ends_where_the_output_is_pushed_out() {
    let (product, weak) = limits(
        "sg13g2_dfrbp_1",
        "min_pulse_width",
        "rise_constraint",
        "CLK",
        &["meas tran final find v(q) at=11.9n", "let pass = final gt 0.54"],
        (0.0186e-9, 0.0),
    );
    assert!(product >= weak, "the push-out bound made the pulse width looser");
}

// review row 6: the cost of one sg13g2_dfrbp_1 setup point, bracket and halvings
// in one deck, printed for the budget
#[test]
fn a_setup_point_closes_in_one_deck() {
    let (product, weak) = limits(
        "sg13g2_dfrbp_1",
        "setup_rising",
        "rise_constraint",
        "D",
        &["meas tran final find v(q) at=11.9n", "let pass = final gt 0.54"],
        (0.51636e-9, 0.51636e-9),
    );
    assert!(product >= weak);
}
