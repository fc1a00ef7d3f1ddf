use super::bench::{Bench, Measure, Point, Search};
use super::grid::{Values, SLEWS};
use super::*;
use crate::deck::{num, ramp_time, Wave};
use crate::description::{Description, Role, Sense};
use anyhow::{bail, Result};

const INPUTS: [&str; 2] = ["d", "gate"];

/// The latches whose pins these procedures drive.
pub fn supported(description: &Description) -> Result<()> {
    let roles: Vec<(&str, Role)> = description.pins.iter().map(|p| (p.name.as_str(), p.role)).collect();
    let plain = [("Q", Role::Output), ("D", Role::Data), ("GATE", Role::Enable), ("VDD", Role::Power), ("VSS", Role::Ground)];
    if roles != plain {
        bail!("{}: the latch procedures drive Q, D and GATE only", description.name);
    }
    if description.pin(Role::Enable).and_then(|p| p.sense) != Some(Sense::High) {
        bail!("{}: the latch procedures drive a latch that is open while GATE is high", description.name);
    }
    Ok(())
}

fn loads(load: f64) -> Vec<(String, f64)> {
    vec![("q".into(), load)]
}

/// Edge times of the D to Q arc, with GATE held high: D rises at `rise`
/// and falls at `fall`.
struct DataTimes {
    rise: f64,
    fall: f64,
    tstop: f64,
}

/// GATE opens onto D = 0 at this time, and the D edge comes 3 ns later.
/// Held high from the start instead, the latch sits in its operating
/// point, and at -40 C the D to Q rise energy came out 3 % over that of a
/// latch opened nanoseconds before, as a clock opens it.
const GATE_OPEN: f64 = 0.3e-9;

/// Quiet window of the D to Q arc, before the first edge.
const DATA_QUIET: (f64, f64) = (2.3e-9, 3.3e-9);

impl DataTimes {
    fn new(slew: f64, load: f64) -> DataTimes {
        let ramp = ramp_time(slew);
        let rise = DATA_QUIET.1 + ramp / 2.0;
        let fall = rise + ramp + energy_window(load);
        let tstop = fall + ramp / 2.0 + energy_window(load);
        DataTimes { rise, fall, tstop }
    }
}

/// D rises and falls with the latch open (`gate`) or closed. GATE rises at
/// 0.3 ns to open the latch, or falls then to close it loaded with 0.
fn data_arc(bench: &Bench, slew: f64, load: f64, gate: bool, probe: bool) -> Point {
    let vdd = bench.corner.vdd;
    let ramp = ramp_time(slew);
    let DataTimes { rise, fall, tstop } = DataTimes::new(slew, load);
    let gate_wave = if gate { Wave::new(0.0).edge(GATE_OPEN, SETUP_SLEW, vdd) } else { Wave::new(vdd).edge(GATE_OPEN, SETUP_SLEW, 0.0) };
    let waves = vec![("d".to_string(), Wave::new(0.0).edge(rise, slew, vdd).edge(fall, slew, 0.0)), ("gate".to_string(), gate_wave)];
    let measures = if probe {
        swing_measures(&["q"], rise - ramp, tstop)
    } else {
        vec![
            Measure::Delay { name: "rise".into(), from: "d".into(), from_rise: true, to: "q".into(), to_rise: true, after: rise - ramp },
            Measure::Slew { name: "rise_slew".into(), pin: "q".into(), rise: true, after: rise - ramp },
            Measure::Delay { name: "fall".into(), from: "d".into(), from_rise: false, to: "q".into(), to_rise: false, after: fall - ramp },
            Measure::Slew { name: "fall_slew".into(), pin: "q".into(), rise: false, after: fall - ramp },
            Measure::Charge { name: "quiet".into(), from: DATA_QUIET.0, to: DATA_QUIET.1 },
            Measure::Charge { name: "first".into(), from: rise - ramp / 2.0, to: fall - ramp / 2.0 },
            Measure::Charge { name: "second".into(), from: fall - ramp / 2.0, to: tstop },
        ]
    };
    Point { waves, loads: loads(load), tstop, tmax: step_for(slew), measures }
}

/// Energy beyond leakage, and beyond the load's charge where Q rises, in J.
fn energies(values: &mut Values, vdd: f64, load: f64, windows: &[(&str, f64, bool)], quiet: (f64, f64)) {
    let leak_rate = -values["quiet"] / (quiet.1 - quiet.0);
    for (name, duration, rises) in windows {
        let drawn = -values[*name];
        let mut internal = vdd * (drawn - leak_rate * duration);
        if *rises {
            internal -= load * vdd * vdd;
        }
        values.insert(format!("{name}_energy"), internal);
    }
}

fn data_values(bench: &Bench, points: &[(f64, f64)]) -> Result<Vec<Values>> {
    let vdd = bench.corner.vdd;
    let list: Vec<Point> = points.iter().map(|(s, c)| data_arc(bench, *s, *c, true, false)).collect();
    let mut values = bench.sweep("d-q", &list, 7)?;
    for (value, (slew, load)) in values.iter_mut().zip(points) {
        let ramp = ramp_time(*slew);
        let DataTimes { rise, fall, tstop } = DataTimes::new(*slew, *load);
        energies(value, vdd, *load, &[("first", fall - rise, true), ("second", tstop - fall + ramp / 2.0, false)], DATA_QUIET);
    }
    Ok(values)
}

// the supply current still decays from the D edge that sets up the arc, so
// the quiet window starts 1.1 ns after it, as on the flip-flop's clock arc
const GATE_QUIET: (f64, f64) = (1.5e-9, 1.8e-9);
const GATE_CLOSE: f64 = 0.1e-9;
const DATA_SET: f64 = 0.4e-9;

/// Edge times of the GATE to Q arc: GATE opens at `first` onto D = 1 and
/// Q = 0, closes at `close`, D falls at `data`, and GATE opens again at
/// `second` onto D = 0 and Q = 1.
struct GateTimes {
    first: f64,
    close: f64,
    data: f64,
    second: f64,
    tstop: f64,
}

impl GateTimes {
    fn new(slew: f64, load: f64) -> GateTimes {
        let ramp = ramp_time(slew);
        let first = GATE_QUIET.1 + ramp / 2.0;
        let close = first + ramp + energy_window(load);
        // well past the hold time of the closing edge, so that Q keeps its 1
        let data = close + ramp / 2.0 + 0.3e-9;
        let second = data + 0.6e-9 + ramp / 2.0;
        let tstop = second + ramp / 2.0 + energy_window(load);
        GateTimes { first, close, data, second, tstop }
    }
}

fn gate_arc(bench: &Bench, slew: f64, load: f64) -> Point {
    let vdd = bench.corner.vdd;
    let ramp = ramp_time(slew);
    let GateTimes { first, close, data, second, tstop } = GateTimes::new(slew, load);
    // GATE is high at the start, so the latch starts from Q = D = 0
    let gate = Wave::new(vdd).edge(GATE_CLOSE, SETUP_SLEW, 0.0).edge(first, slew, vdd).edge(close, slew, 0.0).edge(second, slew, vdd);
    let d = Wave::new(0.0).edge(DATA_SET, SETUP_SLEW, vdd).edge(data, SETUP_SLEW, 0.0);
    let measures = vec![
        Measure::Delay { name: "rise".into(), from: "gate".into(), from_rise: true, to: "q".into(), to_rise: true, after: first - ramp },
        Measure::Slew { name: "rise_slew".into(), pin: "q".into(), rise: true, after: first - ramp },
        Measure::Delay { name: "fall".into(), from: "gate".into(), from_rise: true, to: "q".into(), to_rise: false, after: second - ramp },
        Measure::Slew { name: "fall_slew".into(), pin: "q".into(), rise: false, after: second - ramp },
        Measure::Charge { name: "quiet".into(), from: GATE_QUIET.0, to: GATE_QUIET.1 },
        Measure::Charge { name: "first".into(), from: first - ramp / 2.0, to: close - ramp / 2.0 },
        Measure::Charge { name: "second".into(), from: second - ramp / 2.0, to: tstop },
    ];
    Point { waves: vec![("d".to_string(), d), ("gate".to_string(), gate)], loads: loads(load), tstop, tmax: step_for(slew), measures }
}

fn gate_values(bench: &Bench, points: &[(f64, f64)]) -> Result<Vec<Values>> {
    let vdd = bench.corner.vdd;
    let list: Vec<Point> = points.iter().map(|(s, c)| gate_arc(bench, *s, *c)).collect();
    let mut values = bench.sweep("gate-q", &list, 7)?;
    for (value, (slew, load)) in values.iter_mut().zip(points) {
        let ramp = ramp_time(*slew);
        let GateTimes { first, close, second, tstop, .. } = GateTimes::new(*slew, *load);
        energies(value, vdd, *load, &[("first", close - first, true), ("second", tstop - second + ramp / 2.0, false)], GATE_QUIET);
    }
    Ok(values)
}

pub fn plan<'b>(bench: &'b Bench<'b>) -> Result<Plan<'b>> {
    supported(&bench.description)?;

    // GATE low holds Q, so only GATE high gives the D to Q arc
    let states = [true, false];
    let switching = switching_states(bench, "d-q", &states, |g| data_arc(bench, SLEWS[3], bench.description.middle_load(), *g, true), &["q"])?;
    let side_states = vec![split_states("D to Q", &states, &switching, |g| format!("GATE={}", *g as u8))];
    if !switching[0] || switching[1] {
        bail!("data arc of {}: GATE=1 must pass D to Q and GATE=0 must hold Q", bench.cell);
    }

    let tables = vec![("cell_rise", "rise"), ("rise_transition", "rise_slew"), ("cell_fall", "fall"), ("fall_transition", "fall_slew")];
    let data = DelaySource {
        label: "D to Q",
        gated: vec!["rise", "rise_slew", "fall", "fall_slew"],
        evaluate: Box::new(move |points| data_values(bench, points)),
        groups: vec![GroupSpec { pin: "Q", related: "D", timing_type: None, sense: Some("positive_unate"), when: None, tables: tables.clone() }],
        power: vec![PowerSpec { pin: "Q", related: "D", when: None, rise: Some("first_energy"), fall: Some("second_energy") }],
    };
    let gate = DelaySource {
        label: "GATE to Q",
        gated: vec!["rise", "rise_slew", "fall", "fall_slew"],
        evaluate: Box::new(move |points| gate_values(bench, points)),
        groups: vec![GroupSpec { pin: "Q", related: "GATE", timing_type: Some("rising_edge"), sense: Some("non_unate"), when: None, tables }],
        power: vec![PowerSpec { pin: "Q", related: "GATE", when: None, rise: Some("first_energy"), fall: Some("second_energy") }],
    };
    Ok(Plan { delays: vec![data, gate], constraints: constraint_specs(bench), side_states, clear_preset: None, notes: Vec::new() })
}

/// Setup and hold of D on the closing edge of GATE, and the width of a
/// GATE pulse.
pub fn constraint_specs(bench: &Bench) -> Vec<ConstraintSpec> {
    let vdd = bench.corner.vdd;
    let half = num(vdd / 2.0);
    let v = num(vdd);
    let tstop = "12n";
    // GATE is high from the start, so Q follows D until GATE falls at 6 ns
    let closing = format!("vgate gate 0 pwl(0 {v} {})", edge_expr("6n", "slew_r", vdd, 0.0));
    // the D edge may lie far before the closing edge, so the measures start early
    let data_to_q = |name: &str, rise: bool| {
        let edge = if rise { "rise" } else { "fall" };
        format!("meas tran {name} trig v(d) val={half} td=0.5n {edge}=1 targ v(q) val={half} td=0.5n {edge}=1")
    };
    let taken = |rise: bool| {
        let compare = if rise { "gt" } else { "lt" };
        pushout_trial(&[data_to_q("trial", rise), "meas tran final find v(q) at=11.9n".into()], &format!("final {compare} {half}"))
    };
    let make = |data: String, reference: Vec<String>, trial: Vec<String>, guess: f64| Search {
        sources: [closing.clone(), data].join("\n"),
        params: vec![("slew_c".into(), RELAXED_SLEW), ("slew_r".into(), 0.1e-9)],
        loads: loads(SEARCH_LOAD),
        tstop: tstop.into(),
        tmax: SEARCH_STEP,
        // the reference arc starts at the constrained pin, so its slew keys the relaxed run too
        reference_params: if reference.is_empty() { vec![] } else { vec!["slew_c".into(), "slew_r".into()] },
        reference,
        trial,
        may_fail: vec!["trial".into()],
        relaxed: 3e-9,
        guess,
        floor: -3e-9,
        ramp_after: None,
    };

    // setup: D changes `offset` before GATE falls and Q must take it
    let setup_rise = make(format!("vd d 0 pwl(0 0 {})", edge_expr("6n-offset", "slew_c", 0.0, vdd)), vec![data_to_q("reference", true)], taken(true), 0.2e-9);
    let setup_fall = make(format!("vd d 0 pwl(0 {v} {})", edge_expr("6n-offset", "slew_c", vdd, 0.0)), vec![data_to_q("reference", false)], taken(false), 0.2e-9);
    // hold: D changes `offset` after GATE falls and Q must keep its level
    // D takes its level at 1 ns through the open latch, because held from time
    // zero a node of the latch's feedback stack keeps its DC point and the hold
    // came out up to 7.5 ps short at -40 C
    let hold_rise = Search {
        ramp_after: Some((6e-9, 1.1e-9)),
        ..make(
            format!("vd d 0 pwl(0 {v} 1n {v} 1.05n 0 {})", edge_expr("6n+offset", "slew_c", 0.0, vdd)),
            vec![],
            stay_off_trial("meas tran peak max v(q) from=2.5n to=11.9n", RUNT * vdd, vdd),
            0.0,
        )
    };
    let hold_fall = Search {
        ramp_after: Some((6e-9, 1.1e-9)),
        ..make(
            format!("vd d 0 pwl(0 0 1n 0 1.05n {v} {})", edge_expr("6n+offset", "slew_c", vdd, 0.0)),
            vec![],
            stay_on_trial("meas tran trough min v(q) from=2.5n to=11.9n", RUNT * vdd, vdd),
            0.0,
        )
    };
    // also with D held from time zero, as behind a long stopped gate; the table takes the greater limit
    let hold_rise_held = make(
        format!("vd d 0 pwl(0 0 {})", edge_expr("6n+offset", "slew_c", 0.0, vdd)),
        vec![],
        stay_off_trial("meas tran peak max v(q) from=2.5n to=11.9n", RUNT * vdd, vdd),
        0.0,
    );
    let hold_fall_held = make(
        format!("vd d 0 pwl(0 {v} {})", edge_expr("6n+offset", "slew_c", vdd, 0.0)),
        vec![],
        stay_on_trial("meas tran trough min v(q) from=2.5n to=11.9n", RUNT * vdd, vdd),
        0.0,
    );

    // a high pulse on GATE must load D = 1 into Q = 0: loading a 1 needs the
    // wider pulse (0.125 ns against 0.098 ns at the 0.0186 ns slew, 0.761 ns
    // against 0.607 ns at 2.5074 ns), and the pulse lies late enough that its
    // slowest ramp starts after D has risen
    let zero = num(0.0);
    let pulse = pulse_expr("5n", "offset", "slew_c", 0.0, vdd).replacen(&format!("0 {zero}"), &format!("0 {v} 0.5n {v} 0.55n {zero}"), 1);
    let opening = |name: &str| format!("meas tran {name} trig v(gate) val={half} td=2.5n rise=1 targ v(q) val={half} td=2.5n rise=1");
    let gate_high = Search {
        sources: [format!("vgate gate 0 pwl({pulse})"), format!("vd d 0 pwl(0 0 1n 0 1.05n {v})")].join("\n"),
        params: vec![("slew_c".into(), 0.1e-9)],
        loads: loads(SEARCH_LOAD),
        tstop: tstop.into(),
        tmax: SEARCH_STEP,
        reference_params: vec!["slew_c".into()],
        reference: vec![opening("reference")],
        trial: pushout_trial(&[opening("trial"), "meas tran final find v(q) at=11.9n".into()], &format!("final gt {half}")),
        may_fail: vec!["trial".into()],
        relaxed: 4.5e-9,
        guess: 0.4e-9,
        floor: 1e-12,
        ramp_after: None,
    };

    let spec = |pin, kind, table, search, two_axes| ConstraintSpec { pin, related: "GATE", kind, table, when: None, search, also: vec![], two_axes };
    vec![
        spec("D", "setup_falling", "rise_constraint", setup_rise, true),
        spec("D", "setup_falling", "fall_constraint", setup_fall, true),
        ConstraintSpec { also: vec![hold_rise_held], ..spec("D", "hold_falling", "rise_constraint", hold_rise, true) },
        ConstraintSpec { also: vec![hold_fall_held], ..spec("D", "hold_falling", "fall_constraint", hold_fall, true) },
        spec("GATE", "min_pulse_width", "rise_constraint", gate_high, false),
    ]
}

/// Levels of the inputs and the stored Q.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct State {
    pub d: bool,
    pub gate: bool,
    pub q: bool,
}

impl State {
    fn set(mut self, pin: &str, level: bool) -> State {
        match pin {
            "D" => self.d = level,
            _ => self.gate = level,
        }
        self
    }

    /// The state after `pin` moves to `level`; the latch is open while GATE is high.
    fn after(self, pin: &str, level: bool) -> State {
        let mut next = self.set(pin, level);
        if next.gate {
            next.q = next.d;
        }
        next
    }

    /// With GATE high Q follows D.
    fn reachable(&self) -> bool {
        !self.gate || self.q == self.d
    }
}

/// Liberty name and node of each input; both rest low between toggles.
const PINS: [(&str, &str); 2] = [("D", "d"), ("GATE", "gate")];

/// Every combination of the other input and Q that can occur, with `pin` low.
pub fn states(pin: &str) -> Vec<State> {
    let mut out: Vec<State> = Vec::new();
    for gate in [false, true] {
        for d in [false, true] {
            for q in [false, true] {
                let state = State { d, gate, q }.set(pin, false);
                let reachable = state.reachable() || state.set(pin, true).reachable();
                if reachable && !out.contains(&state) {
                    out.push(state);
                }
            }
        }
    }
    out
}

/// What `pin` rising and falling do in `state`.
pub fn edges(pin: &str, state: &State) -> (Edge, Edge) {
    let edge = |level: bool| {
        let before = state.set(pin, !level);
        if !before.reachable() {
            Edge::Impossible
        } else if before.after(pin, level).q != before.q {
            Edge::Switching
        } else {
            Edge::Measured
        }
    };
    (edge(true), edge(false))
}

pub fn when(pin: &str, state: &State) -> String {
    let levels = [("D", state.d), ("GATE", state.gate), ("Q", state.q)];
    power_when(&levels.into_iter().filter(|(name, _)| *name != pin).collect::<Vec<_>>())
}

/// Waves that set a state before `pin` toggles, with the pin at its level
/// before the one measured edge where only one is. An open latch takes D
/// from the start. A closed one is loaded with Q while GATE is high at the
/// start, GATE falls at 0.3 ns and D then moves at 1 ns.
pub fn quiet_state(pin: &str, state: &State, vdd: f64) -> QuietState {
    let (rise, fall) = edges(pin, state);
    let state = &match (rise, fall) {
        (Edge::Measured, Edge::Measured) => *state,
        (Edge::Measured, _) => state.set(pin, false),
        _ => state.set(pin, true),
    };
    let level = |high: bool| if high { vdd } else { 0.0 };
    let (gate, d, settled) = if state.gate {
        (Wave::new(vdd), Wave::new(level(state.d)), 0.0)
    } else {
        let mut d = Wave::new(level(state.q));
        if state.d != state.q {
            d = d.edge(1.0e-9, SETUP_SLEW, level(state.d));
        }
        (Wave::new(vdd).edge(0.3e-9, SETUP_SLEW, 0.0), d, STATE_SETTLE)
    };
    let (pin_wave, other) = if pin == "D" { (d, ("gate", gate)) } else { (gate, ("d", d)) };
    QuietState {
        when: when(pin, state),
        pin_wave,
        others: vec![(other.0.to_string(), other.1)],
        outputs: vec![("q", state.q)],
        settled,
        rise,
        fall,
    }
}

/// Pin capacitance and the energy of every input in every state.
pub fn pins(bench: &Bench, result: &mut CellResult) -> Result<()> {
    let vdd = bench.corner.vdd;
    for (name, pin) in PINS {
        let states = states(name).iter().map(|state| quiet_state(name, state, vdd)).collect();
        quiet_input(bench, result, &QuietInput { pin, name, rests_high: false, states }, &loads(bench.description.first_load()))?;
    }
    Ok(())
}

/// The states of the leakage table: D, GATE and Q, with Q equal to D while GATE is high.
pub fn leakage_states() -> Vec<State> {
    let mut states = Vec::new();
    for d in [false, true] {
        for gate in [false, true] {
            for q in [false, true] {
                let state = State { d, gate, q };
                if state.reachable() {
                    states.push(state);
                }
            }
        }
    }
    states
}

/// Static power of every state, from all sources, after the state is set.
pub fn leakage(bench: &Bench, result: &mut CellResult) -> Result<()> {
    let vdd = bench.corner.vdd;
    let level = |on: bool| if on { vdd } else { 0.0 };
    let states = leakage_states();
    let points: Vec<Point> = states
        .iter()
        .map(|state| {
            // load Q while GATE is high, then close the latch and move D
            let mut gate = Wave::new(vdd);
            if !state.gate {
                gate = gate.edge(0.5e-9, SETUP_SLEW, 0.0);
            }
            let mut data = Wave::new(level(state.q));
            if state.d != state.q {
                data = data.edge(1.0e-9, SETUP_SLEW, level(state.d));
            }
            leakage_point(vec![("d".into(), data), ("gate".into(), gate)], &INPUTS, "q", loads(bench.description.first_load()))
        })
        .collect();
    let levels: Vec<Vec<(&str, bool)>> = states.iter().map(|state| vec![("d", state.d), ("gate", state.gate)]).collect();
    let found = settled_leakage(bench, &points, &levels).with_context(|| format!("leakage state of {}", bench.cell))?;
    for (state, (value, power)) in states.iter().zip(found) {
        if (value["output_level"] > vdd / 2.0) != state.q {
            bail!("leakage state of {}: Q did not reach {}", bench.cell, state.q as u8);
        }
        result.leakage.push((state_when(&[("D", state.d), ("GATE", state.gate), ("Q", state.q)]), power));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    use Edge::{Impossible, Measured, Switching};

    fn classes(pin: &str) -> Vec<(String, Edge, Edge)> {
        states(pin).iter().map(|state| (when(pin, state), edges(pin, state).0, edges(pin, state).1)).collect()
    }

    fn expected(rows: &[(&str, Edge, Edge)]) -> Vec<(String, Edge, Edge)> {
        rows.iter().map(|(when, rise, fall)| (when.to_string(), *rise, *fall)).collect()
    }

    // with GATE low D moves nothing; with GATE high every D edge moves Q, and
    // Q can only stand at the level D leaves
    #[test]
    fn data_states_and_edges() {
        assert_eq!(
            classes("D"),
            expected(&[
                ("(!GATE * !Q)", Measured, Measured),
                ("(!GATE * Q)", Measured, Measured),
                ("(GATE * !Q)", Switching, Impossible),
                ("(GATE * Q)", Impossible, Switching),
            ])
        );
    }

    // GATE rising loads D, so it switches Q wherever D differs from Q, and
    // GATE cannot fall there because an open latch holds Q equal to D
    #[test]
    fn gate_states_and_edges() {
        assert_eq!(
            classes("GATE"),
            expected(&[
                ("(!D * !Q)", Measured, Measured),
                ("(!D * Q)", Switching, Impossible),
                ("(D * !Q)", Switching, Impossible),
                ("(D * Q)", Measured, Measured),
            ])
        );
    }

    #[test]
    fn every_state_that_can_occur_is_enumerated_once() {
        for pin in ["D", "GATE"] {
            let found = states(pin);
            assert_eq!(found.len(), 4, "{pin}");
            let whens: Vec<String> = found.iter().map(|state| when(pin, state)).collect();
            for (index, text) in whens.iter().enumerate() {
                assert!(!whens[index + 1..].contains(text), "{pin} {text}");
            }
        }
        let leaking: Vec<String> = leakage_states().iter().map(|s| state_when(&[("D", s.d), ("GATE", s.gate), ("Q", s.q)])).collect();
        assert_eq!(leaking, ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"]);
    }

    // the first state gives the pin capacitance, so both its edges are measured
    #[test]
    fn the_first_state_is_the_capacitance_state() {
        for pin in ["D", "GATE"] {
            let first = quiet_state(pin, &states(pin)[0], 1.08);
            assert_eq!((first.rise, first.fall), (Measured, Measured), "{pin}");
            assert_eq!(first.outputs, vec![("q", false)]);
        }
    }

    #[test]
    fn a_held_one_is_loaded_while_gate_is_high_and_d_then_falls() {
        let state = State { d: false, gate: false, q: true };
        let waves = quiet_state("D", &state, 1.08);
        assert_eq!(waves.when, "(!GATE * Q)");
        assert_eq!(waves.settled, STATE_SETTLE);
        assert_eq!(waves.pin_wave.points()[0].1, 1.08);
        assert_eq!(waves.pin_wave.level(), 0.0);
        let gate = &waves.others[0].1;
        assert_eq!(gate.points()[0].1, 1.08);
        assert_eq!(gate.level(), 0.0);
        assert!(gate.last_time() < waves.pin_wave.last_time());
        assert_eq!(waves.outputs, vec![("q", true)]);
    }

    #[test]
    fn an_open_latch_rests_with_gate_high_and_q_equal_to_d() {
        let state = State { d: true, gate: true, q: true };
        let waves = quiet_state("D", &state, 1.08);
        assert_eq!((waves.rise, waves.fall), (Impossible, Switching));
        assert_eq!(waves.settled, 0.0);
        assert_eq!(waves.pin_wave.points(), vec![(0.0, 1.08)]);
        assert_eq!(waves.others[0].1.points(), vec![(0.0, 1.08)]);
    }

    // the quiet windows keep 1.1 ns from the last setting edge, and D falls
    // only after GATE has closed, with room for the hold time
    #[test]
    fn the_arcs_keep_their_quiet_windows_and_order() {
        assert!(GATE_QUIET.0 - DATA_SET >= 1.1e-9 - 1e-15);
        assert!((DATA_QUIET.1 - GATE_OPEN - 3e-9).abs() < 1e-15);
        assert!(DATA_QUIET.0 - GATE_OPEN >= 2e-9 - 1e-15);
        assert!(DATA_SET - GATE_CLOSE >= 0.25e-9);
        for slew in [SLEWS[0], SLEWS[SLEWS.len() - 1]] {
            let ramp = ramp_time(slew);
            for load in crate::description::load_ends() {
                let times = GateTimes::new(slew, load);
                assert!((times.first - ramp / 2.0 - GATE_QUIET.1).abs() < 1e-15);
                assert!(times.data - ramp_time(SETUP_SLEW) / 2.0 > times.close + ramp / 2.0 + 0.25e-9);
                assert!(times.second - ramp / 2.0 > times.data + ramp_time(SETUP_SLEW) / 2.0);
                assert!(times.tstop >= times.second + ramp / 2.0 + energy_window(load) - 1e-15);
                let data = DataTimes::new(slew, load);
                assert!((data.rise - ramp / 2.0 - DATA_QUIET.1).abs() < 1e-15);
                assert!(data.fall - ramp / 2.0 >= data.rise + ramp / 2.0 + energy_window(load) - 1e-15);
            }
        }
    }

    // hand figures: 4 nA of leakage, 10 fF on Q at 1.08 V; only a rising Q
    // gives back its load's charge
    #[test]
    fn energy_is_supply_charge_less_leakage_and_a_rising_load() {
        let mut values = Values::from([("quiet".to_string(), -1.2e-18), ("first".to_string(), -3e-14), ("second".to_string(), -2e-14)]);
        energies(&mut values, 1.08, 1e-14, &[("first", 1e-9, true), ("second", 2e-9, false)], (0.5e-9, 0.8e-9));
        assert!((values["first_energy"] - 2.073168e-14).abs() < 1e-22, "{}", values["first_energy"]);
        assert!((values["second_energy"] - 2.159136e-14).abs() < 1e-22, "{}", values["second_energy"]);
    }
}
