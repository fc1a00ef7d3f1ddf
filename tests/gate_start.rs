mod common;

use common::{misses, own_start};
use nejit::cells::bench::Bench;
use nejit::deck::num;

// Holds of the clock gate and the latch at ss_m40C_1v08 searched from starts
// of their own, in which the constrained pin has moved before the measured
// cycle, as a synchronous enable or data input does.

const CORNER: &str = "ss_m40C_1v08";

// a clock pulse at 0.3 ns with GATE low leaves GCLK off, GATE rises at 1.4 ns
// and falls after the clock edge that GCLK must pass
#[test]
fn the_gate_hold_holds_after_gate_has_risen() {
    let (kit, corner, pool, _build) = common::setup(CORNER, 2);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), "sg13g2_lgcp_1").expect("bench");
    let v = num(corner.vdd);
    let sources = [
        format!("vclk clk 0 pwl(0 0 0.3n 0 0.35n {v} 1.3n {v} 1.35n 0 '6n-slew_r/1.2' 0 '6n+slew_r/1.2' {v})"),
        format!("vgate gate 0 pwl(0 0 1.4n 0 1.45n {v} '6n+offset-slew_c/1.2' {v} '6n+offset+slew_c/1.2' 0)"),
    ];
    let spec = own_start(&bench, "GATE", "hold_rising", "fall_constraint", &sources, 1.5e-9);
    let misses = misses(&bench, CORNER, &spec);
    assert!(misses.is_empty(), "the written hold is optimistic after GATE has risen: {misses:#?}");
}

// the latch is open from the start, D rises at 1.5 ns and Q follows, and D
// falls after GATE closes
#[test]
fn the_latch_hold_holds_after_d_has_risen() {
    let (kit, corner, pool, _build) = common::setup(CORNER, 2);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), "sg13g2_dlhq_1").expect("bench");
    let v = num(corner.vdd);
    let sources = [
        format!("vgate gate 0 pwl(0 {v} '6n-slew_r/1.2' {v} '6n+slew_r/1.2' 0)"),
        format!("vd d 0 pwl(0 0 1.5n 0 1.55n {v} '6n+offset-slew_c/1.2' {v} '6n+offset+slew_c/1.2' 0)"),
    ];
    let spec = own_start(&bench, "D", "hold_falling", "fall_constraint", &sources, 1.6e-9);
    let misses = misses(&bench, CORNER, &spec);
    assert!(misses.is_empty(), "the written hold is optimistic after D has risen: {misses:#?}");
}
