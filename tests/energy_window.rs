mod common;

use nejit::cells::{energy_window, settle};
use nejit::deck::{num, render};
use nejit::pool::Job;

// sg13g2_dfrbp_1 at ss_125C_1v08: CLK rises at 1.5 ns over 31 ps and Q rises
// into the largest load of the index
const LOAD: f64 = 0.3e-12;
const EDGE: f64 = 1.5e-9;
const RAMP: f64 = 0.031e-9;

fn energy(window: f64) -> f64 {
    let (kit, corner, pool, _build) = common::setup("ss_125C_1v08", 1);
    let template = std::fs::read_to_string(common::root().join("tests/cases/energy_window/clk_to_q.sp")).unwrap();
    let vdd = corner.vdd;
    let end = EDGE + RAMP + window;
    let deck = render(
        &template,
        &[
            ("models", corner.model_lines(&kit)),
            ("netlist", kit.cell_spice().display().to_string()),
            ("temperature", num(corner.temperature)),
            ("vdd", num(vdd)),
            ("load", num(LOAD)),
            ("tstop", num(end + 0.1e-9)),
            ("end", num(end)),
        ],
    )
    .unwrap();
    let job = Job { label: format!("energy window {:.1} ns", window * 1e9), deck, may_fail: vec![], expect: vec!["quiet".into(), "drawn".into()] };
    let log = pool.run(&[job]).pop().unwrap().expect("probe deck");
    let leak = log.get("quiet").unwrap() / 0.3e-9;
    -vdd * (log.get("drawn").unwrap() - leak * (end - EDGE)) - LOAD * vdd * vdd
}

#[test]
fn two_settling_times_catch_the_energy_of_a_swing_into_the_largest_load() {
    let one = energy(settle(LOAD));
    let two = energy(energy_window(LOAD));
    let four = energy(4.0 * settle(LOAD));
    println!("CLK to Q energy into 0.3 pF: {:.2} fJ over one settling time, {:.2} fJ over two, {:.2} fJ over four", one * 1e15, two * 1e15, four * 1e15);
    assert!((two / four - 1.0).abs() < 0.005, "two settling times are {:+.2} % from four", (two / four - 1.0) * 100.0);
    assert!(one / four < 0.9, "one settling time is only {:+.2} % from four", (one / four - 1.0) * 100.0);
}
