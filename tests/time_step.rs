mod common;

use nejit::deck::{num, ramp_time, render};
use nejit::pool::Job;

// sg13g2_dfrbp_1 at ss_125C_1v08: CLK rises over the kit's 1.263 ns slew into
// a 1 fF load, so a Q edge of about 30 ps sits behind a slow input ramp
const CLOCK_SLEW: f64 = 1.263e-9;

fn clock_to_q(trtol: f64, max_step: f64) -> (f64, f64) {
    let (kit, corner, pool, _build) = common::setup("ss_125C_1v08", 1);
    let template = std::fs::read_to_string(common::root().join("tests/cases/time_step/clk_to_q.sp")).unwrap();
    let vdd = corner.vdd;
    let deck = render(
        &template,
        &[
            ("models", corner.model_lines(&kit)),
            ("netlist", kit.cell_spice().display().to_string()),
            ("temperature", num(corner.temperature)),
            ("trtol", num(trtol)),
            ("vdd", num(vdd)),
            ("clock_end", num(3e-9 + ramp_time(CLOCK_SLEW))),
            ("max_step", num(max_step)),
            ("half", num(0.5 * vdd)),
            ("low", num(0.2 * vdd)),
            ("high", num(0.8 * vdd)),
        ],
    )
    .unwrap();
    let job = Job { label: format!("time step trtol {trtol}"), deck, may_fail: vec![], expect: vec!["delay".into(), "slew".into()] };
    let log = pool.run(&[job]).pop().unwrap().expect("probe deck");
    (log.get("delay").unwrap(), log.get("slew").unwrap())
}

#[test]
fn the_default_trtol_slows_a_sharp_edge_behind_a_slow_ramp() {
    let (_, reference) = clock_to_q(0.15, 5e-12);
    let (_, kept) = clock_to_q(0.15, 1e-9);
    let (_, default) = clock_to_q(7.0, 1e-9);
    println!("Q rise slew: {:.2} ps at trtol 7, {:.2} ps at trtol 0.15, {:.2} ps at trtol 0.15 with a 5 ps step", default * 1e12, kept * 1e12, reference * 1e12);
    assert!((kept / reference - 1.0).abs() < 0.01, "trtol 0.15 is {:+.2} % from the 5 ps step run", (kept / reference - 1.0) * 100.0);
    assert!(default / reference > 1.25, "trtol 7 is only {:+.2} % from the 5 ps step run", (default / reference - 1.0) * 100.0);
}
