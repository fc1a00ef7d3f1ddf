use super::bench::{Bench, Measure, Point, Search};
use super::grid::{Values, SLEWS};
use super::*;
use crate::deck::{num, ramp_time, Wave};
use crate::description::{Description, Role};
use anyhow::{bail, Result};

/// The test pin, where the gate has one.
const TEST: &str = "SCE";

/// Liberty name and node of each input; all rest low between toggles.
const PINS: [(&str, &str); 3] = [("CLK", "clk"), ("GATE", "gate"), (TEST, "sce")];

/// Inputs of the gate, with the test pin where `test` is set.
pub fn inputs(test: bool) -> &'static [(&'static str, &'static str)] {
    if test {
        &PINS
    } else {
        &PINS[..2]
    }
}

/// The clock gates whose pins these procedures drive, and whether the
/// description gives the gate a test pin.
pub fn supported(description: &Description) -> Result<bool> {
    let roles: Vec<(&str, Role)> = description.pins.iter().map(|p| (p.name.as_str(), p.role)).collect();
    let plain = [("GCLK", Role::Output), ("CLK", Role::Clock), ("GATE", Role::Enable), ("VDD", Role::Power), ("VSS", Role::Ground)];
    let with_test = [("GCLK", Role::Output), ("CLK", Role::Clock), ("GATE", Role::Enable), (TEST, Role::TestEnable), ("VDD", Role::Power), ("VSS", Role::Ground)];
    if roles == plain {
        Ok(false)
    } else if roles == with_test {
        Ok(true)
    } else {
        bail!("{}: the clock-gate procedures drive GCLK, CLK, GATE and a test pin {TEST} only", description.name)
    }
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

/// Levels of GATE and the test pin held through the clock arc.
pub type Side = (bool, bool);

fn side_name((gate, sce): Side, test: bool) -> String {
    if test {
        format!("GATE={} {TEST}={}", gate as u8, sce as u8)
    } else {
        format!("GATE={}", gate as u8)
    }
}

/// The enables held, one clock pulse through the gate.
fn clock_arc(bench: &Bench, slew: f64, load: f64, (gate, sce): Side, test: bool, probe: bool) -> Point {
    let vdd = bench.corner.vdd;
    let ramp = ramp_time(slew);
    let line = timeline(slew, load);
    let level = |high: bool| if high { vdd } else { 0.0 };
    let mut waves = vec![("clk".to_string(), Wave::new(0.0).edge(line.rise, slew, vdd).edge(line.fall, slew, 0.0)), held("gate", level(gate))];
    if test {
        waves.push(held("sce", level(sce)));
    }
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

const CLOCK_MEASURES: [&str; 6] = ["rise", "rise_slew", "fall", "fall_slew", "rise_energy", "fall_energy"];

/// Delays, slews and energies of the clock arc; over several side states
/// each measure keeps its largest value.
fn clock_values(bench: &Bench, points: &[(f64, f64)], sides: &[Side], test: bool) -> Result<Vec<Values>> {
    let vdd = bench.corner.vdd;
    let mut per_state = Vec::new();
    for side in sides {
        let procedure = if test { format!("clk-gclk {}", side_name(*side, test)) } else { "clk-gclk".to_string() };
        let list: Vec<Point> = points.iter().map(|(s, c)| clock_arc(bench, *s, *c, *side, test, false)).collect();
        let mut values = bench.sweep(&procedure, &list, 7)?;
        for (value, (slew, load)) in values.iter_mut().zip(points) {
            let line = timeline(*slew, *load);
            let leak = -value["quiet"] / 0.3e-9;
            let first = vdd * (-value["first"] - leak * (line.fall - line.rise)) - load * vdd * vdd;
            let second = vdd * (-value["second"] - leak * (line.tstop - line.fall));
            value.insert("rise_energy".into(), first);
            value.insert("fall_energy".into(), second);
        }
        per_state.push(values);
    }
    match per_state.len() {
        1 => Ok(per_state.remove(0)),
        _ => slowest(&per_state, &CLOCK_MEASURES),
    }
}

/// Side states of the clock arc: every one with an enable high must pass
/// the clock, and the one with both low must hold GCLK low.
pub fn sides(test: bool) -> Vec<Side> {
    if test {
        vec![(true, false), (false, true), (true, true), (false, false)]
    } else {
        vec![(true, false), (false, false)]
    }
}

pub fn plan<'b>(bench: &'b Bench<'b>) -> Result<Plan<'b>> {
    let test = supported(&bench.description)?;
    let states = sides(test);
    let switching = switching_states(bench, "clk-gclk", &states, |side| clock_arc(bench, SLEWS[3], bench.description.middle_load(), *side, test, true), &["gclk"])?;
    let side_states = vec![split_states("CLK to GCLK", &states, &switching, |side| side_name(*side, test))];
    for (side, switches) in states.iter().zip(&switching) {
        let passes = side.0 || side.1;
        if *switches != passes {
            let should = if passes { "pass the clock" } else { "hold GCLK low" };
            bail!("clock arc of {}: {} must {should}", bench.cell, side_name(*side, test));
        }
    }
    let passing: Vec<Side> = states.into_iter().filter(|side| side.0 || side.1).collect();
    let clock = DelaySource {
        label: "CLK to GCLK",
        gated: vec!["rise", "rise_slew", "fall", "fall_slew"],
        evaluate: Box::new(move |points| clock_values(bench, points, &passing, test)),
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
    Ok(Plan { delays: vec![clock], constraints: constraint_specs(bench.corner.vdd, test), side_states, clear_preset: None, notes: Vec::new() })
}

/// Setup and hold of each enable, the other one held low, and the clock's
/// pulse widths.
pub fn constraint_specs(vdd: f64, test: bool) -> Vec<ConstraintSpec> {
    let half = num(vdd / 2.0);
    let v = num(vdd);
    let clock = format!("vclk clk 0 pwl(0 0 {})", edge_expr("6n", "slew_r", 0.0, vdd));
    let preclock = format!("vclk clk 0 pwl(0 0 0.5n 0 0.55n {v} 1.5n {v} 1.55n 0 {})", edge_expr("6n", "slew_r", 0.0, vdd));
    let sources = |clock: String, gate: String, sce: String| {
        let lines = [clock, gate, sce];
        lines[..if test { 3 } else { 2 }].join("\n")
    };
    let low = |node: &str| format!("v{node} {node} 0 0");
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
    let make = |sources: String, reference: Vec<String>, trial: Vec<String>, guess: f64| Search {
        sources,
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
        ramp_after: None,
    };
    let spec = |pin, kind, table, search, two_axes| ConstraintSpec { pin, related: "CLK", kind, table, when: None, search, also: vec![], two_axes };

    let mut specs = Vec::new();
    for (pin, node) in &inputs(test)[1..] {
        let drive = |wave: String| {
            let line = format!("v{node} {node} 0 pwl({wave})");
            if *pin == "GATE" {
                sources(clock.clone(), line, low("sce"))
            } else {
                sources(clock.clone(), low("gate"), line)
            }
        };
        let rising = |at: &str| drive(format!("0 0 {}", edge_expr(at, "slew_c", 0.0, vdd)));
        let falling = |at: &str| drive(format!("0 {v} {}", edge_expr(at, "slew_c", vdd, 0.0)));

        // a hold starts as a circuit leaves it: a clock pulse whose GCLK is
        // the opposite of the measured one, and the enables moving to their
        // levels at 2 ns. Held from time zero, the NAND stack behind the latch
        // keeps a node at its DC point, and the hold comes out short at -40 C.
        let hold = |rise: bool| {
            let (before, level) = if rise { (vdd, 0.0) } else { (0.0, vdd) };
            let line = format!("v{node} {node} 0 pwl(0 {b} 2n {b} 2.05n {l} {})", edge_expr("6n+offset", "slew_c", level, vdd - level), b = num(before), l = num(level));
            let other = |node: &str| if rise { format!("v{node} {node} 0 pwl(0 {v} 2n {v} 2.05n 0)") } else { low(node) };
            let lines = if *pin == "GATE" { sources(preclock.clone(), line, other("sce")) } else { sources(preclock.clone(), other("gate"), line) };
            let search = if rise { make(lines, vec![], closed_trial.clone(), -0.2e-9) } else { make(lines, open_reference.clone(), open_trial.clone(), -0.2e-9) };
            Search { ramp_after: Some((6e-9, 2.1e-9)), ..search }
        };
        specs.extend([
            spec(*pin, "setup_rising", "rise_constraint", make(rising("6n-offset"), open_reference.clone(), open_trial.clone(), 0.2e-9), true),
            spec(*pin, "setup_rising", "fall_constraint", make(falling("6n-offset"), vec![], closed_trial.clone(), 0.2e-9), true),
            // also held from time zero, as after a long stop of the clock; the table takes the greater limit
            ConstraintSpec { also: vec![make(rising("6n+offset"), vec![], closed_trial.clone(), -0.2e-9)], ..spec(*pin, "hold_rising", "rise_constraint", hold(true), true) },
            ConstraintSpec { also: vec![make(falling("6n+offset"), open_reference.clone(), open_trial.clone(), -0.2e-9)], ..spec(*pin, "hold_rising", "fall_constraint", hold(false), true) },
        ]);
    }

    let pulse = |sources: String, reference: Vec<String>, trial: Vec<String>| Search {
        sources,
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
        ramp_after: None,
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
        sources(format!("vclk clk 0 pwl({})", pulse_expr("3n", "offset", "slew_c", 0.0, vdd)), format!("vgate gate 0 {v}"), low("sce")),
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
    let clock_low = pulse(sources(low_clock, low_gate, low("sce")), low_reference, low_trial);

    specs.push(spec("CLK", "min_pulse_width", "rise_constraint", clock_high, false));
    specs.push(spec("CLK", "min_pulse_width", "fall_constraint", clock_low, false));
    specs
}

/// Levels of the inputs and of the latch (int_GATE). The test pin stays low
/// on a gate without one.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct State {
    pub clk: bool,
    pub gate: bool,
    pub sce: bool,
    pub latch: bool,
}

impl State {
    fn set(mut self, pin: &str, level: bool) -> State {
        match pin {
            "CLK" => self.clk = level,
            "GATE" => self.gate = level,
            TEST => self.sce = level,
            other => panic!("{other} is no input of the clock gate"),
        }
        self
    }

    /// What the latch takes while it is open.
    fn enable(&self) -> bool {
        self.gate || self.sce
    }

    /// The state after `pin` moves to `level`; the latch is open while CLK is low.
    fn after(self, pin: &str, level: bool) -> State {
        let mut next = self.set(pin, level);
        if !next.clk {
            next.latch = next.enable();
        }
        next
    }

    fn gclk(&self) -> bool {
        self.clk && self.latch
    }

    /// With CLK low the latch follows the enables.
    fn reachable(&self) -> bool {
        self.clk || self.latch == self.enable()
    }
}

/// Every combination of the other inputs and the latch that can occur, with
/// `pin` low. With CLK low the latch follows the enables, so it is no part
/// of the state of an enable there.
pub fn states(pin: &str, test: bool) -> Vec<State> {
    let sce_levels: &[bool] = if test { &[false, true] } else { &[false] };
    let mut out: Vec<State> = Vec::new();
    for clk in [false, true] {
        for gate in [false, true] {
            for sce in sce_levels {
                for latch in [false, true] {
                    let mut state = State { clk, gate, sce: *sce, latch }.set(pin, false);
                    if pin != "CLK" && !state.clk {
                        state.latch = state.enable();
                    }
                    let reachable = state.reachable() || state.set(pin, true).reachable();
                    if reachable && !out.contains(&state) {
                        out.push(state);
                    }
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
        if pin != "CLK" && !before.clk {
            before.latch = before.enable();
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
pub fn when(pin: &str, state: &State, test: bool) -> String {
    let mut levels = vec![("CLK", state.clk), ("GATE", state.gate)];
    if test {
        levels.push((TEST, state.sce));
    }
    if pin == "CLK" {
        levels.push(("int_GATE", state.latch));
    } else if state.clk {
        levels.push(("GCLK", state.latch));
    }
    power_when(&levels.into_iter().filter(|(name, _)| *name != pin).collect::<Vec<_>>())
}

/// Waves that set a state before `pin` toggles, with the pin at its level
/// before the one measured edge where only one is. A latch held by CLK high
/// is loaded by a clock edge at 0.3 ns, and the enables then move to the
/// state while CLK is high. A latch loaded high takes GATE where GATE ends
/// high or both enables end low, and the test pin otherwise.
pub fn quiet_state(pin: &str, state: &State, vdd: f64, test: bool) -> QuietState {
    let (rise, fall) = edges(pin, state);
    let state = &match (rise, fall) {
        (Edge::Measured, Edge::Measured) => *state,
        (Edge::Measured, _) => state.set(pin, false),
        _ => state.set(pin, true),
    };
    let level = |high: bool| if high { vdd } else { 0.0 };
    let (clk, gate, sce, settled) = if !state.clk {
        (Wave::new(0.0), Wave::new(level(state.gate)), Wave::new(level(state.sce)), 0.0)
    } else {
        let loaded = match (state.latch, state.gate, state.sce) {
            (false, _, _) => (false, false),
            (true, true, sce) => (true, sce),
            (true, false, sce) => (!sce, sce),
        };
        let moved = |first: bool, last: bool| {
            let wave = Wave::new(level(first));
            if first != last {
                wave.edge(1.4e-9, SETUP_SLEW, level(last))
            } else {
                wave
            }
        };
        (Wave::new(0.0).edge(0.3e-9, SETUP_SLEW, vdd), moved(loaded.0, state.gate), moved(loaded.1, state.sce), STATE_SETTLE)
    };
    let mut waves: Vec<(&str, Wave)> = inputs(test).iter().map(|(_, node)| *node).zip([clk, gate, sce]).collect();
    let position = inputs(test).iter().position(|(name, _)| *name == pin).expect("an input of the clock gate");
    let (_, pin_wave) = waves.remove(position);
    QuietState {
        when: when(pin, state, test),
        pin_wave,
        others: waves.into_iter().map(|(node, wave)| (node.to_string(), wave)).collect(),
        outputs: vec![("gclk", state.gclk())],
        settled,
        rise,
        fall,
    }
}

/// Pin capacitance and the energy of every input in every state.
pub fn pins(bench: &Bench, result: &mut CellResult) -> Result<()> {
    let vdd = bench.corner.vdd;
    let test = supported(&bench.description)?;
    for (name, pin) in inputs(test) {
        let states = states(name, test).iter().map(|state| quiet_state(name, state, vdd, test)).collect();
        quiet_input(bench, result, &QuietInput { pin, name, rests_high: false, states }, &loads(bench.description.first_load()))?;
    }
    Ok(())
}

/// Static power of every level of CLK and the enables, the latch loaded
/// while CLK was low.
pub fn leakage(bench: &Bench, result: &mut CellResult) -> Result<()> {
    let vdd = bench.corner.vdd;
    let test = supported(&bench.description)?;
    let level = |on: bool| if on { vdd } else { 0.0 };
    let nodes: Vec<&str> = inputs(test).iter().map(|(_, node)| *node).collect();
    let mut states = Vec::new();
    for clk in [false, true] {
        for gate in [false, true] {
            for sce in if test { vec![false, true] } else { vec![false] } {
                states.push((clk, gate, sce));
            }
        }
    }
    let points: Vec<Point> = states
        .iter()
        .map(|(clk, gate, sce)| {
            let mut clock = Wave::new(0.0);
            if *clk {
                clock = clock.edge(1.5e-9, SETUP_SLEW, vdd);
            }
            let mut waves = vec![("clk".into(), clock), held("gate", level(*gate))];
            if test {
                waves.push(held("sce", level(*sce)));
            }
            leakage_point(waves, &nodes, "gclk", loads(bench.description.first_load()))
        })
        .collect();
    let levels: Vec<Vec<(&str, bool)>> = states
        .iter()
        .map(|(clk, gate, sce)| {
            let mut levels = vec![("clk", *clk), ("gate", *gate)];
            if test {
                levels.push(("sce", *sce));
            }
            levels
        })
        .collect();
    let found = settled_leakage(bench, &points, &levels).with_context(|| format!("leakage state of {}", bench.cell))?;
    for ((clk, gate, sce), (value, power)) in states.iter().zip(found) {
        let gclk = *clk && (*gate || *sce);
        if (value["output_level"] > vdd / 2.0) != gclk {
            bail!("leakage state of {}: GCLK did not reach {}", bench.cell, gclk as u8);
        }
        let mut named = vec![("CLK", *clk), ("GATE", *gate)];
        if test {
            named.push((TEST, *sce));
        }
        named.push(("GCLK", gclk));
        result.leakage.push((state_when(&named), power));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    use Edge::{Impossible, Measured, Switching};

    fn classes(pin: &str, test: bool) -> Vec<(String, Edge, Edge)> {
        states(pin, test).iter().map(|state| (when(pin, state, test), edges(pin, state).0, edges(pin, state).1)).collect()
    }

    fn expected(rows: &[(&str, Edge, Edge)]) -> Vec<(String, Edge, Edge)> {
        rows.iter().map(|(when, rise, fall)| (when.to_string(), *rise, *fall)).collect()
    }

    fn description(cell: &str, text: &str) -> Result<Description> {
        let ports: Vec<String> = toml::from_str::<toml::Value>(text)?["pins"]
            .as_array()
            .map(|pins| pins.iter().filter_map(|p| p["name"].as_str().map(str::to_string)).collect())
            .unwrap_or_default();
        Description::parse(cell, text, &ports)
    }

    const PLAIN: &str = include_str!("../../cells/sg13g2_lgcp_1.toml");
    const WITH_TEST: &str = include_str!("../../cells/sg13g2_slgcp_1.toml");

    #[test]
    fn the_test_pin_comes_from_the_description() {
        assert!(!supported(&description("sg13g2_lgcp_1", PLAIN).unwrap()).unwrap());
        assert!(supported(&description("sg13g2_slgcp_1", WITH_TEST).unwrap()).unwrap());
        // the name of the cell plays no part
        assert!(supported(&description("nokit_gate", WITH_TEST).unwrap()).unwrap());
        assert!(!supported(&description("sg13g2_slgcp_1", PLAIN).unwrap()).unwrap());
        // a test pin the procedures do not drive
        let renamed = description("nokit_gate", &WITH_TEST.replace("\"SCE\"", "\"TE\"")).unwrap();
        assert!(supported(&renamed).is_err());
    }

    // CLK rises only with the latch open, so only onto a latch equal to GATE
    #[test]
    fn clock_states_and_edges() {
        assert_eq!(
            classes("CLK", false),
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
            classes("GATE", false),
            expected(&[("!CLK", Measured, Measured), ("(CLK * !GCLK)", Measured, Measured), ("(CLK * GCLK)", Measured, Measured)])
        );
        let held_high = quiet_state("GATE", &states("GATE", false)[2], 1.08, false);
        assert_eq!(held_high.outputs, vec![("gclk", true)]);
        assert_eq!(held_high.pin_wave.level(), 0.0);
        assert_eq!(held_high.others.len(), 1);
        assert_eq!(held_high.others[0].1.level(), 1.08);
    }

    #[test]
    fn a_measured_clock_fall_onto_an_open_latch_starts_with_the_clock_high() {
        let state = State { clk: false, gate: true, sce: false, latch: false };
        let waves = quiet_state("CLK", &state, 1.08, false);
        assert_eq!((waves.rise, waves.fall), (Impossible, Measured));
        assert_eq!(waves.pin_wave.level(), 1.08);
        assert_eq!(waves.outputs, vec![("gclk", false)]);
        let gate = &waves.others[0].1;
        assert_eq!(gate.points()[0].1, 0.0);
        assert_eq!(gate.level(), 1.08);
    }

    // with a test pin the latch takes GATE or SCE, so CLK rises only onto a
    // latch equal to either of them
    #[test]
    fn clock_states_and_edges_with_a_test_pin() {
        assert_eq!(
            classes("CLK", true),
            expected(&[
                ("(!GATE * !SCE * !int_GATE)", Measured, Measured),
                ("(!GATE * !SCE * int_GATE)", Impossible, Switching),
                ("(!GATE * SCE * !int_GATE)", Impossible, Measured),
                ("(!GATE * SCE * int_GATE)", Switching, Switching),
                ("(GATE * !SCE * !int_GATE)", Impossible, Measured),
                ("(GATE * !SCE * int_GATE)", Switching, Switching),
                ("(GATE * SCE * !int_GATE)", Impossible, Measured),
                ("(GATE * SCE * int_GATE)", Switching, Switching),
            ])
        );
    }

    // with CLK low the other enable sets the latch, so it stands in the when
    #[test]
    fn enable_states_and_edges_with_a_test_pin() {
        assert_eq!(
            classes("GATE", true),
            expected(&[
                ("(!CLK * !SCE)", Measured, Measured),
                ("(!CLK * SCE)", Measured, Measured),
                ("(CLK * !SCE * !GCLK)", Measured, Measured),
                ("(CLK * !SCE * GCLK)", Measured, Measured),
                ("(CLK * SCE * !GCLK)", Measured, Measured),
                ("(CLK * SCE * GCLK)", Measured, Measured),
            ])
        );
        assert_eq!(
            classes("SCE", true),
            expected(&[
                ("(!CLK * !GATE)", Measured, Measured),
                ("(!CLK * GATE)", Measured, Measured),
                ("(CLK * !GATE * !GCLK)", Measured, Measured),
                ("(CLK * !GATE * GCLK)", Measured, Measured),
                ("(CLK * GATE * !GCLK)", Measured, Measured),
                ("(CLK * GATE * GCLK)", Measured, Measured),
            ])
        );
        let open = states("GATE", true)[1];
        assert_eq!(open, State { clk: false, gate: false, sce: true, latch: true });
    }

    fn wave<'a>(state: &'a QuietState, node: &str) -> &'a Wave {
        &state.others.iter().find(|(name, _)| name == node).unwrap_or_else(|| panic!("{node} is not driven")).1
    }

    #[test]
    fn a_latch_held_high_is_loaded_through_the_enable_that_stays_high() {
        // SCE high loads the latch, and GATE never moves
        let through_test = quiet_state("GATE", &State { clk: true, gate: false, sce: true, latch: true }, 1.08, true);
        assert_eq!(through_test.pin_wave.points().len(), 1);
        assert_eq!(through_test.pin_wave.level(), 0.0);
        assert_eq!(wave(&through_test, "sce").points().len(), 1);
        assert_eq!(wave(&through_test, "sce").level(), 1.08);
        assert_eq!(through_test.outputs, vec![("gclk", true)]);
        assert_eq!(through_test.settled, STATE_SETTLE);
        // both end low: GATE loads the latch and falls while CLK is high
        let through_gate = quiet_state("SCE", &State { clk: true, gate: false, sce: false, latch: true }, 1.08, true);
        let gate = wave(&through_gate, "gate");
        assert_eq!((gate.points()[0].1, gate.level()), (1.08, 0.0));
        assert!(gate.last_time() < STATE_SETTLE);
        assert_eq!(wave(&through_gate, "clk").points()[0].1, 0.0);
        assert_eq!(wave(&through_gate, "clk").level(), 1.08);
        // a latch held low with GATE high: GATE rises after the clock edge
        let low = quiet_state("SCE", &State { clk: true, gate: true, sce: false, latch: false }, 1.08, true);
        assert_eq!((wave(&low, "gate").points()[0].1, wave(&low, "gate").level()), (0.0, 1.08));
        assert_eq!(low.outputs, vec![("gclk", false)]);
        assert_eq!(low.when, "(CLK * GATE * !GCLK)");
    }

    #[test]
    fn every_input_but_the_toggled_one_is_driven() {
        for test in [false, true] {
            for (pin, node) in inputs(test) {
                for state in states(pin, test) {
                    let waves = quiet_state(pin, &state, 1.08, test);
                    let mut driven: Vec<&str> = waves.others.iter().map(|(name, _)| name.as_str()).collect();
                    driven.push(node);
                    driven.sort();
                    let mut all: Vec<&str> = inputs(test).iter().map(|(_, node)| *node).collect();
                    all.sort();
                    assert_eq!(driven, all, "{pin} {}", waves.when);
                }
            }
        }
    }

    // the first state gives the pin capacitance, so both its edges are measured
    #[test]
    fn the_first_state_toggles_both_ways_with_everything_low() {
        for test in [false, true] {
            for (pin, _) in inputs(test) {
                let first = states(pin, test)[0];
                assert_eq!(edges(pin, &first), (Measured, Measured), "{pin}");
                assert_eq!(first, State { clk: false, gate: false, sce: false, latch: false }, "{pin}");
            }
        }
    }

    // setups start from time zero, holds from a clock pulse with the enables moving at 2 ns
    #[test]
    fn the_search_sources_of_each_enable() {
        let plain = constraint_specs(1.08, false);
        let tables: Vec<String> = plain.iter().map(ConstraintSpec::procedure).collect();
        assert_eq!(
            tables,
            [
                "setup_rising rise_constraint GATE",
                "setup_rising fall_constraint GATE",
                "hold_rising rise_constraint GATE",
                "hold_rising fall_constraint GATE",
                "min_pulse_width rise_constraint CLK",
                "min_pulse_width fall_constraint CLK",
            ]
        );
        let clock = "vclk clk 0 pwl(0 0 '6n-slew_r/1.2' 0e0 '6n+slew_r/1.2' 1.08e0)";
        assert_eq!(plain[0].search.sources, format!("{clock}\nvgate gate 0 pwl(0 0 '6n-offset-slew_c/1.2' 0e0 '6n-offset+slew_c/1.2' 1.08e0)"));
        let preclock = "vclk clk 0 pwl(0 0 0.5n 0 0.55n 1.08e0 1.5n 1.08e0 1.55n 0 '6n-slew_r/1.2' 0e0 '6n+slew_r/1.2' 1.08e0)";
        assert_eq!(plain[2].search.sources, format!("{preclock}\nvgate gate 0 pwl(0 1.08e0 2n 1.08e0 2.05n 0e0 '6n+offset-slew_c/1.2' 0e0 '6n+offset+slew_c/1.2' 1.08e0)"));
        assert_eq!(plain[3].search.sources, format!("{preclock}\nvgate gate 0 pwl(0 0e0 2n 0e0 2.05n 1.08e0 '6n+offset-slew_c/1.2' 1.08e0 '6n+offset+slew_c/1.2' 0e0)"));
        assert!(plain[2..4].iter().all(|spec| spec.search.ramp_after == Some((6e-9, 2.1e-9))));
        assert!(plain[..2].iter().all(|spec| spec.search.ramp_after.is_none()));
        assert!(plain[4].search.sources.ends_with("\nvgate gate 0 1.08e0"), "{}", plain[4].search.sources);
        assert!(plain[5].search.sources.ends_with("\nvgate gate 0 pwl(0 0 1.5n 0 1.55n 1.08e0)"), "{}", plain[5].search.sources);

        let with_test = constraint_specs(1.08, true);
        assert_eq!(with_test.len(), 10);
        for (gate, sce) in plain[..2].iter().zip(&with_test[4..6]) {
            assert_eq!(with_test.iter().find(|s| s.procedure() == gate.procedure()).unwrap().search.sources, format!("{}\nvsce sce 0 0", gate.search.sources));
            assert_eq!(sce.pin, "SCE");
            assert_eq!((sce.kind, sce.table, sce.search.guess), (gate.kind, gate.table, gate.search.guess));
            let lines: Vec<&str> = sce.search.sources.lines().collect();
            let moved = gate.search.sources.lines().nth(1).unwrap().replace("vgate gate", "vsce sce");
            assert_eq!(lines, [clock, "vgate gate 0 0", moved.as_str()]);
        }
        for (plain, with_test) in plain[4..].iter().zip(&with_test[8..]) {
            assert_eq!(with_test.search.sources, format!("{}\nvsce sce 0 0", plain.search.sources));
        }

        // the other enable of a hold rise also moves, so that the clock pulse passes
        let other_falls = |node: &str| format!("v{node} {node} 0 pwl(0 1.08e0 2n 1.08e0 2.05n 0)");
        assert_eq!(with_test[2].search.sources, format!("{}\n{}", plain[2].search.sources, other_falls("sce")));
        assert_eq!(with_test[3].search.sources, format!("{}\nvsce sce 0 0", plain[3].search.sources));
        let lines: Vec<String> = with_test[6].search.sources.lines().map(String::from).collect();
        assert_eq!(lines, [preclock.to_string(), other_falls("gate"), plain[2].search.sources.lines().nth(1).unwrap().replace("vgate gate", "vsce sce")]);
        let lines: Vec<String> = with_test[7].search.sources.lines().map(String::from).collect();
        assert_eq!(lines, [preclock.to_string(), "vgate gate 0 0".to_string(), plain[3].search.sources.lines().nth(1).unwrap().replace("vgate gate", "vsce sce")]);
    }

    #[test]
    fn every_enabled_side_state_passes_the_clock() {
        assert_eq!(sides(false), vec![(true, false), (false, false)]);
        assert_eq!(sides(true).iter().filter(|(gate, sce)| *gate || *sce).count(), 3);
        assert_eq!(sides(true).iter().map(|side| side_name(*side, true)).collect::<Vec<_>>(), ["GATE=1 SCE=0", "GATE=0 SCE=1", "GATE=1 SCE=1", "GATE=0 SCE=0"]);
        assert_eq!(side_name((true, false), false), "GATE=1");
    }
}
