mod common;

use nejit::cells::{self, bench::Bench};

fn states(cell: &str) -> Vec<(String, Vec<String>, Vec<String>)> {
    let (kit, corner, pool, _build) = common::setup("ss_125C_1v08", 2);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), cell).expect("bench");
    let plan = cells::plan(&bench).expect("plan");
    plan.side_states.clone()
}

// the pre-run drops the states in which the output never moves, instead of
// letting their measures fail
#[test]
fn a_closed_clock_gate_is_not_a_side_state() {
    let found = states("sg13g2_lgcp_1");
    assert_eq!(found, vec![("CLK to GCLK".to_string(), vec!["GATE=1".to_string()], vec!["GATE=0".to_string()])]);
}

// either enable passes the clock, and only both low hold GCLK low
#[test]
fn a_clock_gate_with_a_test_pin_passes_the_clock_on_either_enable() {
    let found = states("sg13g2_slgcp_1");
    let kept = ["GATE=1 SCE=0", "GATE=0 SCE=1", "GATE=1 SCE=1"].map(str::to_string).to_vec();
    assert_eq!(found, vec![("CLK to GCLK".to_string(), kept, vec!["GATE=0 SCE=0".to_string()])]);
}

#[test]
fn a_held_reset_is_not_a_side_state_of_the_clock_arc() {
    let found = states("sg13g2_dfrbp_1");
    assert_eq!(found[0], ("CLK to Q, Q_N".to_string(), vec!["RESET_B=1".to_string()], vec!["RESET_B=0".to_string()]));
    // the clear arc switches from every clock and data state
    assert_eq!(found[1].1.len(), 4);
    assert!(found[1].2.is_empty());
}

#[test]
fn a_closed_latch_is_not_a_side_state_of_the_data_arc() {
    let found = states("sg13g2_dlhq_1");
    assert_eq!(found, vec![("D to Q".to_string(), vec!["GATE=1".to_string()], vec!["GATE=0".to_string()])]);
}
