mod common;

use nejit::cells::{bench::Bench, ff, quiet_input, CellResult, Edge, QuietInput};

// in a state where the clock loads a new Q only the falling edge is
// measured; a run that takes the loading edge for a measured one must be
// refused instead of writing its energy
#[test]
fn a_state_that_switches_an_output_is_refused() {
    let (kit, corner, pool, _build) = common::setup("ss_125C_1v08", 2);
    let cell = "sg13g2_dfrbp_1";
    let bench = Bench::new(&kit, &corner, &pool, common::root(), cell).expect("bench");
    let loads = vec![("q".to_string(), 0.001e-12), ("q_n".to_string(), 0.001e-12)];
    let quiet = ff::State::plain(false, false, true, false);
    let loading = ff::State::plain(false, true, true, false);
    assert_eq!(ff::edges(&ff::Flop::PLAIN, "CLK", &loading), (Edge::Switching, Edge::Measured));

    let mut result = CellResult::default();
    let input = |state: &ff::State| {
        let mut waves = ff::quiet_state(&ff::Flop::PLAIN, "CLK", state, corner.vdd);
        waves.pin_wave = nejit::deck::Wave::new(0.0);
        waves.rise = Edge::Measured;
        waves.fall = Edge::Measured;
        QuietInput { pin: "clk", name: "CLK", rests_high: false, states: vec![waves] }
    };
    quiet_input(&bench, &mut result, &input(&quiet), &loads).expect("the quiet state");
    assert_eq!(result.power.len(), 1);
    assert_eq!(result.power[0].when.as_deref(), Some("(!D * RESET_B * !Q * Q_N)"));

    let refused = quiet_input(&bench, &mut result, &input(&loading), &loads).unwrap_err().to_string();
    assert!(refused.contains("where it must stay low"), "{refused}");
    assert_eq!(result.power.len(), 1);
}
