use super::bench::{Bench, Measure, Point, Search};
use super::grid::{Values, LOADS, SLEWS};
use super::*;
use crate::deck::{num, ramp_time, Wave};
use crate::description::{Description, Role};
use anyhow::{bail, Result};

const INPUTS: [&str; 2] = ["clk", "gate"];

/// The clock gates whose pins these procedures drive.
pub fn supported(description: &Description) -> Result<()> {
    let roles: Vec<(&str, Role)> = description.pins.iter().map(|p| (p.name.as_str(), p.role)).collect();
    let plain = [("GCLK", Role::Output), ("CLK", Role::Clock), ("GATE", Role::Enable), ("VDD", Role::Power), ("VSS", Role::Ground)];
    if roles != plain {
        bail!("{}: the clock-gate procedures drive GCLK, CLK and GATE only", description.name);
    }
    Ok(())
}

fn loads(load: f64) -> Vec<(String, f64)> {
    vec![("gclk".into(), load)]
}

struct Timeline {
    rise: f64,
    fall: f64,
    tstop: f64,
}

fn timeline(slew: f64, load: f64) -> Timeline {
    let ramp = ramp_time(slew);
    let rise = 0.8e-9 + ramp / 2.0;
    let fall = rise + ramp + energy_window(load);
    let tstop = fall + ramp / 2.0 + energy_window(load);
    Timeline { rise, fall, tstop }
}

/// GATE held, one clock pulse through the gate.
fn clock_arc(bench: &Bench, slew: f64, load: f64, gate: bool, probe: bool) -> Point {
    let vdd = bench.corner.vdd;
    let ramp = ramp_time(slew);
    let line = timeline(slew, load);
    let waves = vec![
        ("clk".to_string(), Wave::new(0.0).edge(line.rise, slew, vdd).edge(line.fall, slew, 0.0)),
        held("gate", if gate { vdd } else { 0.0 }),
    ];
    let measures = if probe {
        swing_measures(&["gclk"], line.rise - ramp, line.tstop)
    } else {
        vec![
            Measure::Delay { name: "rise".into(), from: "clk".into(), from_rise: true, to: "gclk".into(), to_rise: true, after: line.rise - ramp },
            Measure::Slew { name: "rise_slew".into(), pin: "gclk".into(), rise: true, after: line.rise - ramp },
            Measure::Delay { name: "fall".into(), from: "clk".into(), from_rise: false, to: "gclk".into(), to_rise: false, after: line.fall - ramp },
            Measure::Slew { name: "fall_slew".into(), pin: "gclk".into(), rise: false, after: line.fall - ramp },
            Measure::Charge { name: "quiet".into(), from: 0.5e-9, to: 0.8e-9 },
            Measure::Charge { name: "first".into(), from: line.rise - ramp / 2.0, to: line.fall - ramp / 2.0 },
            Measure::Charge { name: "second".into(), from: line.fall - ramp / 2.0, to: line.tstop },
        ]
    };
    Point { waves, loads: loads(load), tstop: line.tstop, tmax: step_for(slew), measures }
}

fn clock_values(bench: &Bench, points: &[(f64, f64)]) -> Result<Vec<Values>> {
    let vdd = bench.corner.vdd;
    let list: Vec<Point> = points.iter().map(|(s, c)| clock_arc(bench, *s, *c, true, false)).collect();
    let mut values = bench.sweep("clk-gclk", &list, 7)?;
    for (value, (slew, load)) in values.iter_mut().zip(points) {
        let line = timeline(*slew, *load);
        let leak = -value["quiet"] / 0.3e-9;
        let first = vdd * (-value["first"] - leak * (line.fall - line.rise)) - load * vdd * vdd;
        let second = vdd * (-value["second"] - leak * (line.tstop - line.fall));
        value.insert("rise_energy".into(), first);
        value.insert("fall_energy".into(), second);
    }
    Ok(values)
}

pub fn plan<'b>(bench: &'b Bench<'b>) -> Result<Plan<'b>> {
    supported(&bench.description)?;
    // GATE low keeps GCLK low, so only GATE high gives the arc
    let states = [true, false];
    let switching = switching_states(bench, "clk-gclk", &states, |g| clock_arc(bench, SLEWS[3], LOADS[3], *g, true), &["gclk"])?;
    let side_states = vec![split_states("CLK to GCLK", &states, &switching, |g| format!("GATE={}", *g as u8))];
    if !switching[0] || switching[1] {
        bail!("clock arc of {}: GATE=1 must pass the clock and GATE=0 must hold GCLK low", bench.cell);
    }
    let clock = DelaySource {
        label: "CLK to GCLK",
        gated: vec!["rise", "rise_slew", "fall", "fall_slew"],
        evaluate: Box::new(move |points| clock_values(bench, points)),
        groups: vec![GroupSpec {
            pin: "GCLK",
            related: "CLK",
            timing_type: None,
            sense: Some("positive_unate"),
            when: None,
            tables: vec![("cell_rise", "rise"), ("rise_transition", "rise_slew"), ("cell_fall", "fall"), ("fall_transition", "fall_slew")],
        }],
        power: vec![PowerSpec { pin: "GCLK", related: "CLK", when: None, rise: Some("rise_energy"), fall: Some("fall_energy") }],
    };
    Ok(Plan { delays: vec![clock], constraints: constraint_specs(bench), side_states, clear_preset: None })
}

pub fn constraint_specs(bench: &Bench) -> Vec<ConstraintSpec> {
    let vdd = bench.corner.vdd;
    let half = num(vdd / 2.0);
    let v = num(vdd);
    let clock = format!("vclk clk 0 pwl(0 0 {})", edge_expr("6n", "slew_r", 0.0, vdd));
    // GCLK must pass the whole pulse, in time
    let open_reference = vec![format!("meas tran reference trig v(clk) val={half} td=2.5n rise=1 targ v(gclk) val={half} td=2.5n rise=1")];
    let open_trial = pushout_trial(
        &[
            format!("meas tran trial trig v(clk) val={half} td=2.5n rise=1 targ v(gclk) val={half} td=2.5n rise=1"),
            "meas tran final find v(gclk) at=9.9n".to_string(),
        ],
        &format!("final gt {}", num(FULL * vdd)),
    );
    // GCLK must stay off, with no runt pulse
    let closed_trial = stay_off_trial("meas tran peak max v(gclk) from=2.5n to=9.9n", RUNT * vdd, vdd);
    let make = |gate: String, reference: Vec<String>, trial: Vec<String>, guess: f64| Search {
        sources: [clock.clone(), gate].join("\n"),
        params: vec![("slew_c".into(), RELAXED_SLEW), ("slew_r".into(), 0.1e-9)],
        loads: loads(SEARCH_LOAD),
        tstop: "10n".into(),
        tmax: SEARCH_STEP,
        reference_params: if reference.is_empty() { vec![] } else { vec!["slew_r".into()] },
        reference,
        trial,
        may_fail: vec!["trial".into()],
        relaxed: 3e-9,
        guess,
        floor: -3e-9,
    };
    let setup_rise = make(format!("vgate gate 0 pwl(0 0 {})", edge_expr("6n-offset", "slew_c", 0.0, vdd)), open_reference.clone(), open_trial.clone(), 0.2e-9);
    let setup_fall = make(format!("vgate gate 0 pwl(0 {v} {})", edge_expr("6n-offset", "slew_c", vdd, 0.0)), vec![], closed_trial.clone(), 0.2e-9);
    let hold_rise = make(format!("vgate gate 0 pwl(0 0 {})", edge_expr("6n+offset", "slew_c", 0.0, vdd)), vec![], closed_trial.clone(), -0.2e-9);
    let hold_fall = make(format!("vgate gate 0 pwl(0 {v} {})", edge_expr("6n+offset", "slew_c", vdd, 0.0)), open_reference.clone(), open_trial.clone(), -0.2e-9);

    let pulse = |clock: String, gate: String, reference: Vec<String>, trial: Vec<String>| Search {
        sources: [clock, gate].join("\n"),
        params: vec![("slew_c".into(), 0.1e-9)],
        loads: loads(SEARCH_LOAD),
        tstop: "10n".into(),
        tmax: SEARCH_STEP,
        reference_params: vec!["slew_c".into()],
        reference,
        trial,
        may_fail: vec!["trial".into()],
        relaxed: 4.5e-9,
        guess: 0.4e-9,
        floor: 1e-12,
    };
    // a high pulse must come out as a full-swing GCLK pulse
    let high_trial = pushout_trial(
        &[
            format!("meas tran trial trig v(clk) val={half} td=2.5n rise=1 targ v(gclk) val={half} td=2.5n rise=1"),
            "meas tran peak max v(gclk) from=2.5n to=9.9n".to_string(),
            "meas tran final find v(gclk) at=9.9n".to_string(),
        ],
        &format!("(peak gt {}) and (final lt {})", num(FULL * vdd), num(RUNT * vdd)),
    );
    let clock_high = pulse(
        format!("vclk clk 0 pwl({})", pulse_expr("3n", "offset", "slew_c", 0.0, vdd)),
        format!("vgate gate 0 {v}"),
        open_reference.clone(),
        high_trial,
    );
    // a low pulse must let the latch take a GATE that rose while CLK was high,
    // so that the next rising edge passes a full GCLK pulse in time
    let low_clock = format!("vclk clk 0 pwl({})", pulse_expr("3n", "offset", "slew_c", vdd, 0.0).replacen(&format!("0 {v}"), &format!("0 0 0.5n 0 0.55n {v}"), 1));
    let low_gate = format!("vgate gate 0 pwl(0 0 1.5n 0 1.55n {v})");
    let low_reference = vec![format!("meas tran reference trig v(clk) val={half} td=3n rise=1 targ v(gclk) val={half} td=3n rise=1")];
    let low_trial = pushout_trial(
        &[
            format!("meas tran trial trig v(clk) val={half} td=3n rise=1 targ v(gclk) val={half} td=3n rise=1"),
            "meas tran final find v(gclk) at=9.9n".to_string(),
        ],
        &format!("final gt {}", num(FULL * vdd)),
    );
    let clock_low = pulse(low_clock, low_gate, low_reference, low_trial);

    let spec = |pin, kind, table, search, two_axes| ConstraintSpec { pin, related: "CLK", kind, table, when: None, search, two_axes };
    vec![
        spec("GATE", "setup_rising", "rise_constraint", setup_rise, true),
        spec("GATE", "setup_rising", "fall_constraint", setup_fall, true),
        spec("GATE", "hold_rising", "rise_constraint", hold_rise, true),
        spec("GATE", "hold_rising", "fall_constraint", hold_fall, true),
        spec("CLK", "min_pulse_width", "rise_constraint", clock_high, false),
        spec("CLK", "min_pulse_width", "fall_constraint", clock_low, false),
    ]
}

/// Levels of the inputs and of the latch (int_GATE).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct State {
    pub clk: bool,
    pub gate: bool,
    pub latch: bool,
}

impl State {
    fn set(mut self, pin: &str, level: bool) -> State {
        match pin {
            "CLK" => self.clk = level,
            _ => self.gate = level,
        }
        self
    }

    /// The state after `pin` moves to `level`; the latch is open while CLK is low.
    fn after(self, pin: &str, level: bool) -> State {
        let mut next = self.set(pin, level);
        if !next.clk {
            next.latch = next.gate;
        }
        next
    }

    fn gclk(&self) -> bool {
        self.clk && self.latch
    }

    /// With CLK low the latch follows GATE.
    fn reachable(&self) -> bool {
        self.clk || self.latch == self.gate
    }
}

/// Liberty name and node of each input; both rest low between toggles.
const PINS: [(&str, &str); 2] = [("CLK", "clk"), ("GATE", "gate")];

/// Every combination of the other input and the latch that can occur, with
/// `pin` low. With CLK low the latch follows GATE, so it is no part of the
/// state of GATE there.
pub fn states(pin: &str) -> Vec<State> {
    let mut out: Vec<State> = Vec::new();
    for clk in [false, true] {
        for gate in [false, true] {
            for latch in [false, true] {
                let mut state = State { clk, gate, latch }.set(pin, false);
                if pin == "GATE" && !state.clk {
                    state.latch = false;
                }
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
        let mut before = state.set(pin, !level);
        if pin == "GATE" && !before.clk {
            before.latch = before.gate;
        }
        if !before.reachable() {
            Edge::Impossible
        } else if before.after(pin, level).gclk() != before.gclk() {
            Edge::Switching
        } else {
            Edge::Measured
        }
    };
    (edge(true), edge(false))
}

/// The latch is named through GCLK where CLK is high and is no pin of the
/// group. For CLK it is named by its internal pin.
pub fn when(pin: &str, state: &State) -> String {
    let mut levels = vec![("CLK", state.clk), ("GATE", state.gate)];
    if pin == "CLK" {
        levels.push(("int_GATE", state.latch));
    } else if state.clk {
        levels.push(("GCLK", state.latch));
    }
    power_when(&levels.into_iter().filter(|(name, _)| *name != pin).collect::<Vec<_>>())
}

/// Waves that set a state before `pin` toggles, with the pin at its level
/// before the one measured edge where only one is. A latch held by CLK high
/// is loaded by a clock edge at 0.3 ns and GATE then set while CLK is high.
pub fn quiet_state(pin: &str, state: &State, vdd: f64) -> QuietState {
    let (rise, fall) = edges(pin, state);
    let state = &match (rise, fall) {
        (Edge::Measured, Edge::Measured) => *state,
        (Edge::Measured, _) => state.set(pin, false),
        _ => state.set(pin, true),
    };
    let level = |high: bool| if high { vdd } else { 0.0 };
    let (clk, gate, settled) = if !state.clk {
        (Wave::new(0.0), Wave::new(level(state.gate)), 0.0)
    } else {
        let mut gate = Wave::new(level(state.latch));
        if state.gate != state.latch {
            gate = gate.edge(1.4e-9, SETUP_SLEW, level(state.gate));
        }
        (Wave::new(0.0).edge(0.3e-9, SETUP_SLEW, vdd), gate, STATE_SETTLE)
    };
    let (pin_wave, other) = if pin == "CLK" { (clk, ("gate", gate)) } else { (gate, ("clk", clk)) };
    QuietState {
        when: when(pin, state),
        pin_wave,
        others: vec![(other.0.to_string(), other.1)],
        outputs: vec![("gclk", state.gclk())],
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
        quiet_input(bench, result, &QuietInput { pin, name, rests_high: false, states }, &loads(LOADS[0]))?;
    }
    Ok(())
}

pub fn leakage(bench: &Bench, result: &mut CellResult) -> Result<()> {
    let vdd = bench.corner.vdd;
    let level = |on: bool| if on { vdd } else { 0.0 };
    let states = [(false, false), (false, true), (true, false), (true, true)];
    let points: Vec<Point> = states
        .iter()
        .map(|(clk, gate)| {
            let mut clock = Wave::new(0.0);
            if *clk {
                clock = clock.edge(1.5e-9, SETUP_SLEW, vdd);
            }
            leakage_point(vec![("clk".into(), clock), held("gate", level(*gate))], &INPUTS, "gclk", loads(LOADS[0]))
        })
        .collect();
    let values = bench.sweep("leakage", &points, points.len())?;
    for ((clk, gate), value) in states.iter().zip(values) {
        let gclk = clk & gate;
        if (value["output_level"] > vdd / 2.0) != gclk {
            bail!("leakage state of {}: GCLK did not reach {}", bench.cell, gclk as u8);
        }
        let power = static_power(&value, vdd, &[("clk", *clk), ("gate", *gate)]).with_context(|| format!("leakage state of {}", bench.cell))?;
        result.leakage.push((state_when(&[("CLK", *clk), ("GATE", *gate), ("GCLK", gclk)]), power));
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

    // CLK rises only with the latch open, so only onto a latch equal to GATE
    #[test]
    fn clock_states_and_edges() {
        assert_eq!(
            classes("CLK"),
            expected(&[
                ("(!GATE * !int_GATE)", Measured, Measured),
                ("(!GATE * int_GATE)", Impossible, Switching),
                ("(GATE * !int_GATE)", Impossible, Measured),
                ("(GATE * int_GATE)", Switching, Switching),
            ])
        );
    }

    #[test]
    fn gate_states_and_edges() {
        assert_eq!(
            classes("GATE"),
            expected(&[("!CLK", Measured, Measured), ("(CLK * !GCLK)", Measured, Measured), ("(CLK * GCLK)", Measured, Measured)])
        );
        let held_high = quiet_state("GATE", &states("GATE")[2], 1.08);
        assert_eq!(held_high.outputs, vec![("gclk", true)]);
        assert_eq!(held_high.pin_wave.level(), 0.0);
        assert_eq!(held_high.others[0].1.level(), 1.08);
    }

    #[test]
    fn a_measured_clock_fall_onto_an_open_latch_starts_with_the_clock_high() {
        let state = State { clk: false, gate: true, latch: false };
        let waves = quiet_state("CLK", &state, 1.08);
        assert_eq!((waves.rise, waves.fall), (Impossible, Measured));
        assert_eq!(waves.pin_wave.level(), 1.08);
        assert_eq!(waves.outputs, vec![("gclk", false)]);
        let gate = &waves.others[0].1;
        assert_eq!(gate.points()[0].1, 0.0);
        assert_eq!(gate.level(), 1.08);
    }
}
