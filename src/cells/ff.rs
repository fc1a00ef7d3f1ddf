use super::bench::{Bench, Measure, Point, Search};
use super::grid::{Values, LOADS, SLEWS};
use super::*;
use crate::deck::{num, ramp_time, Wave};
use crate::description::{Description, Role};
use anyhow::Result;

const INPUTS: [&str; 3] = ["clk", "d", "reset_b"];

/// The flip-flops whose pins these procedures drive.
pub fn supported(description: &Description) -> Result<()> {
    let roles: Vec<(&str, Role)> = description.pins.iter().map(|p| (p.name.as_str(), p.role)).collect();
    let plain = [("Q", Role::Output), ("Q_N", Role::Output), ("CLK", Role::Clock), ("D", Role::Data), ("RESET_B", Role::Clear), ("VDD", Role::Power), ("VSS", Role::Ground)];
    if roles != plain {
        anyhow::bail!("{}: the flip-flop procedures drive Q, Q_N, CLK, D and RESET_B only", description.name);
    }
    Ok(())
}

fn loads(load: f64) -> Vec<(String, f64)> {
    vec![("q".into(), load), ("q_n".into(), load)]
}

// the supply current still decays from the RESET_B release at 0.1 ns: 230 nA
// over 0.5 ns to 0.8 ns against 10 nA from 1.0 ns, so the quiet window that
// stands for leakage in the clock arc's energy starts 1.1 ns after it
const QUIET: (f64, f64) = (1.2e-9, 1.5e-9);

/// Edge times of the clock arc: CLK rises at `first` and `second`, D falls at `data`.
struct ClockTimes {
    first: f64,
    fall: f64,
    data: f64,
    second: f64,
    tstop: f64,
}

impl ClockTimes {
    fn new(slew: f64, load: f64) -> ClockTimes {
        let ramp = ramp_time(slew);
        let first = QUIET.1 + ramp / 2.0;
        let fall = first + ramp + energy_window(load);
        let data = fall + ramp / 2.0 + 0.1e-9;
        let second = data + 0.6e-9 + ramp / 2.0;
        let tstop = second + ramp / 2.0 + energy_window(load);
        ClockTimes { first, fall, data, second, tstop }
    }
}

fn clock_arc(bench: &Bench, slew: f64, load: f64, reset_b: bool, probe: bool) -> Point {
    let vdd = bench.corner.vdd;
    let ramp = ramp_time(slew);
    let ClockTimes { first, fall, data, second, tstop } = ClockTimes::new(slew, load);
    let reset_level = if reset_b { vdd } else { 0.0 };
    let waves = vec![
        ("clk".to_string(), Wave::new(0.0).edge(first, slew, vdd).edge(fall, slew, 0.0).edge(second, slew, vdd)),
        ("d".to_string(), Wave::new(vdd).edge(data, SETUP_SLEW, 0.0)),
        ("reset_b".to_string(), Wave::new(0.0).edge(0.1e-9, 0.02e-9, reset_level.max(1e-9))),
    ];
    let mut measures = Vec::new();
    if probe {
        measures = swing_measures(&["q", "q_n"], first - ramp, tstop);
    } else {
        let delay = |name: &str, to: &str, to_rise: bool, after: f64| Measure::Delay {
            name: name.into(),
            from: "clk".into(),
            from_rise: true,
            to: to.into(),
            to_rise,
            after,
        };
        let slew_of = |name: &str, pin: &str, rise: bool, after: f64| Measure::Slew { name: name.into(), pin: pin.into(), rise, after };
        measures.push(delay("q_rise", "q", true, first - ramp));
        measures.push(slew_of("q_rise_slew", "q", true, first - ramp));
        measures.push(delay("qn_fall", "q_n", false, first - ramp));
        measures.push(slew_of("qn_fall_slew", "q_n", false, first - ramp));
        measures.push(delay("q_fall", "q", false, second - ramp));
        measures.push(slew_of("q_fall_slew", "q", false, second - ramp));
        measures.push(delay("qn_rise", "q_n", true, second - ramp));
        measures.push(slew_of("qn_rise_slew", "q_n", true, second - ramp));
        measures.push(Measure::Charge { name: "quiet".into(), from: QUIET.0, to: QUIET.1 });
        measures.push(Measure::Charge { name: "first".into(), from: first - ramp / 2.0, to: fall - ramp / 2.0 });
        measures.push(Measure::Charge { name: "second".into(), from: second - ramp / 2.0, to: tstop });
    }
    Point { waves, loads: loads(load), tstop, tmax: step_for(slew), measures }
}

/// Energy beyond leakage and the load's charge, in J.
fn energies(values: &mut Values, vdd: f64, load: f64, windows: &[(&str, f64)], quiet: (f64, f64)) {
    let leak_rate = -values["quiet"] / (quiet.1 - quiet.0);
    for (name, duration) in windows {
        let drawn = -values[*name];
        let internal = vdd * (drawn - leak_rate * duration) - load * vdd * vdd;
        values.insert(format!("{name}_energy"), internal);
    }
}

/// Edge times of the clear arc: CLK rises at `capture` and loads Q high,
/// the side state is set by `last`, and RESET_B falls at `at`.
struct ClearTimes {
    capture: f64,
    set: f64,
    quiet: (f64, f64),
    at: f64,
    tstop: f64,
}

impl ClearTimes {
    fn new(slew: f64, load: f64) -> ClearTimes {
        let ramp = ramp_time(slew);
        let capture = 0.4e-9;
        let set = capture + settle(load) + 0.1e-9;
        let last = set + 0.2e-9;
        // Q still creeps up into a large load long after the capture (0.6 uA at
        // 0.3 pF 1.3 ns after the last edge, 200 times the leakage), so the
        // quiet window starts 2.1 ns plus 40 ns/pF after the last edge
        let quiet = (last + 2.1e-9 + 40e3 * load, last + 2.4e-9 + 40e3 * load);
        let at = quiet.1 + ramp / 2.0;
        // twice the settling time, so the output's tail is counted: with one
        // the energy at 0.3 pF came out 22 % low
        let tstop = at + ramp / 2.0 + energy_window(load);
        ClearTimes { capture, set, quiet, at, tstop }
    }
}

fn clear_arc(bench: &Bench, slew: f64, load: f64, clk: bool, d: bool, probe: bool) -> Point {
    let vdd = bench.corner.vdd;
    let ramp = ramp_time(slew);
    let ClearTimes { capture, set, quiet, at, tstop } = ClearTimes::new(slew, load);
    let mut clock = Wave::new(0.0).edge(capture, SETUP_SLEW, vdd);
    if !clk {
        clock = clock.edge(set, SETUP_SLEW, 0.0);
    }
    let mut data = Wave::new(vdd);
    if !d {
        data = data.edge(set + 0.2e-9, SETUP_SLEW, 0.0);
    }
    let waves = vec![
        ("clk".to_string(), clock),
        ("d".to_string(), data),
        ("reset_b".to_string(), Wave::new(0.0).edge(0.1e-9, 0.02e-9, vdd).edge(at, slew, 0.0)),
    ];
    let measures = if probe {
        swing_measures(&["q", "q_n"], at - ramp, tstop)
    } else {
        vec![
            Measure::Delay { name: "q_clear".into(), from: "reset_b".into(), from_rise: false, to: "q".into(), to_rise: false, after: at - ramp },
            Measure::Slew { name: "q_clear_slew".into(), pin: "q".into(), rise: false, after: at - ramp },
            Measure::Delay { name: "qn_preset".into(), from: "reset_b".into(), from_rise: false, to: "q_n".into(), to_rise: true, after: at - ramp },
            Measure::Slew { name: "qn_preset_slew".into(), pin: "q_n".into(), rise: true, after: at - ramp },
            Measure::Charge { name: "quiet".into(), from: quiet.0, to: quiet.1 },
            Measure::Charge { name: "clear".into(), from: at - ramp / 2.0, to: tstop },
        ]
    };
    Point { waves, loads: loads(load), tstop, tmax: step_for(slew), measures }
}

fn both(bench: &Bench, points: &[(f64, f64)], make: impl Fn(f64, f64) -> Point, procedure: &str) -> Result<Vec<Values>> {
    let list: Vec<Point> = points.iter().map(|(s, c)| make(*s, *c)).collect();
    bench.sweep(procedure, &list, 7)
}

const CLEAR_SIDES: [(bool, bool); 4] = [(false, false), (false, true), (true, false), (true, true)];

fn state_name(clk: bool, d: bool) -> String {
    format!("CLK={} D={}", clk as u8, d as u8)
}

pub fn clock_values(bench: &Bench, points: &[(f64, f64)]) -> Result<Vec<Values>> {
    let vdd = bench.corner.vdd;
    let mut values = both(bench, points, |s, c| clock_arc(bench, s, c, true, false), "clk-q")?;
    for (value, (slew, load)) in values.iter_mut().zip(points) {
        let ramp = ramp_time(*slew);
        let ClockTimes { first, fall, second, tstop, .. } = ClockTimes::new(*slew, *load);
        energies(value, vdd, *load, &[("first", fall - first), ("second", tstop - second + ramp / 2.0)], QUIET);
    }
    Ok(values)
}

/// Clear energy by side state, with its measure name and `when`. Where CLK and
/// D are low the master already holds 0 and the clear flips only the slave and
/// the outputs; in the other states it clears the master too, which draws 35 %
/// to 58 % more, so each state has a group of its own.
const CLEAR_POWER: [((bool, bool), &str, &str); 4] = [
    ((false, false), "clear_energy_clk0_d0", "(!CLK * !D)"),
    ((false, true), "clear_energy_clk0_d1", "(!CLK * D)"),
    ((true, false), "clear_energy_clk1_d0", "(CLK * !D)"),
    ((true, true), "clear_energy_clk1_d1", "(CLK * D)"),
];

/// Clear delays and slews of the slowest side state at each point, and the
/// energy of every side state.
fn clear_values(bench: &Bench, points: &[(f64, f64)], states: &[(bool, bool)]) -> Result<Vec<Values>> {
    let vdd = bench.corner.vdd;
    let mut per_state = Vec::new();
    let mut powers = Vec::new();
    for ((clk, d), name, _) in CLEAR_POWER {
        if !states.contains(&(clk, d)) {
            anyhow::bail!("clear arc of {}: {} does not switch Q", bench.cell, state_name(clk, d));
        }
        let mut values = both(bench, points, |s, l| clear_arc(bench, s, l, clk, d, false), "clear")?;
        for (value, (slew, load)) in values.iter_mut().zip(points) {
            let times = ClearTimes::new(*slew, *load);
            energies(value, vdd, *load, &[("clear", times.tstop - times.at + ramp_time(*slew) / 2.0)], times.quiet);
        }
        powers.push((name, values.iter().map(|v| v["clear_energy"]).collect::<Vec<f64>>()));
        per_state.push(values);
    }
    let mut merged = slowest(&per_state, &["q_clear", "q_clear_slew", "qn_preset", "qn_preset_slew"])?;
    for (index, value) in merged.iter_mut().enumerate() {
        for (name, energies) in &powers {
            value.insert(name.to_string(), energies[index]);
        }
    }
    Ok(merged)
}

pub fn plan<'b>(bench: &'b Bench<'b>) -> Result<Plan<'b>> {
    supported(&bench.description)?;
    let mid = (SLEWS[3], LOADS[3]);
    let mut side_states = Vec::new();

    // RESET_B low holds the output, so only RESET_B high gives the clock arc
    let clock_states = [true, false];
    let switching = switching_states(bench, "clk-q", &clock_states, |r| clock_arc(bench, mid.0, mid.1, *r, true), &["q", "q_n"])?;
    side_states.push(split_states("CLK to Q, Q_N", &clock_states, &switching, |r| format!("RESET_B={}", *r as u8)));
    if !switching[0] || switching[1] {
        anyhow::bail!("clock arc of {}: RESET_B=1 must switch Q and RESET_B=0 must hold it", bench.cell);
    }

    let clear_switching = switching_states(bench, "clear", &CLEAR_SIDES, |(c, d)| clear_arc(bench, mid.0, mid.1, *c, *d, true), &["q", "q_n"])?;
    side_states.push(split_states("RESET_B to Q, Q_N", &CLEAR_SIDES, &clear_switching, |(c, d)| state_name(*c, *d)));
    let clear_states: Vec<(bool, bool)> = CLEAR_SIDES.iter().zip(&clear_switching).filter(|(_, s)| **s).map(|(x, _)| *x).collect();

    let clock = DelaySource {
        label: "CLK to Q, Q_N",
        gated: vec!["q_rise", "q_rise_slew", "q_fall", "q_fall_slew", "qn_rise", "qn_rise_slew", "qn_fall", "qn_fall_slew"],
        evaluate: Box::new(move |points| clock_values(bench, points)),
        groups: vec![
            GroupSpec {
                pin: "Q",
                related: "CLK",
                timing_type: Some("rising_edge"),
                sense: Some("non_unate"),
                tables: vec![("cell_rise", "q_rise"), ("rise_transition", "q_rise_slew"), ("cell_fall", "q_fall"), ("fall_transition", "q_fall_slew")],
            },
            GroupSpec {
                pin: "Q_N",
                related: "CLK",
                timing_type: Some("rising_edge"),
                sense: Some("non_unate"),
                tables: vec![("cell_rise", "qn_rise"), ("rise_transition", "qn_rise_slew"), ("cell_fall", "qn_fall"), ("fall_transition", "qn_fall_slew")],
            },
        ],
        // the whole event's energy stands on both outputs, as each of them switches in it
        power: vec![
            PowerSpec { pin: "Q", related: "CLK", when: None, rise: Some("first_energy"), fall: Some("second_energy") },
            PowerSpec { pin: "Q_N", related: "CLK", when: None, rise: Some("second_energy"), fall: Some("first_energy") },
        ],
    };
    let clear = DelaySource {
        label: "RESET_B to Q, Q_N",
        gated: vec!["q_clear", "q_clear_slew", "qn_preset", "qn_preset_slew"],
        evaluate: Box::new(move |points| clear_values(bench, points, &clear_states)),
        groups: vec![
            GroupSpec {
                pin: "Q",
                related: "RESET_B",
                timing_type: Some("clear"),
                sense: Some("positive_unate"),
                tables: vec![("cell_fall", "q_clear"), ("fall_transition", "q_clear_slew")],
            },
            GroupSpec {
                pin: "Q_N",
                related: "RESET_B",
                timing_type: Some("preset"),
                sense: Some("negative_unate"),
                tables: vec![("cell_rise", "qn_preset"), ("rise_transition", "qn_preset_slew")],
            },
        ],
        // as on the clock arc, the whole event's energy stands on both outputs,
        // and RESET_B rising switches neither
        power: CLEAR_POWER
            .iter()
            .flat_map(|(_, name, when)| {
                [
                    PowerSpec { pin: "Q", related: "RESET_B", when: Some(when), rise: None, fall: Some(name) },
                    PowerSpec { pin: "Q_N", related: "RESET_B", when: Some(when), rise: Some(name), fall: None },
                ]
            })
            .collect(),
    };
    Ok(Plan { delays: vec![clock, clear], constraints: constraint_specs(bench), side_states })
}

/// Setup and hold of D, recovery and removal of RESET_B, pulse widths.
pub fn constraint_specs(bench: &Bench) -> Vec<ConstraintSpec> {
    let vdd = bench.corner.vdd;
    let half = num(vdd / 2.0);
    let clock_edge = "6n";
    let tstop = "12n";
    let clock = format!("vclk clk 0 pwl(0 0 {})", edge_expr(clock_edge, "slew_r", 0.0, vdd));
    let preclock = format!(
        "vclk clk 0 pwl(0 0 0.5n 0 0.55n {v} 1.5n {v} 1.55n 0 {})",
        edge_expr(clock_edge, "slew_r", 0.0, vdd),
        v = num(vdd)
    );
    let reset_early = format!("vreset_b reset_b 0 pwl(0 0 0.1n 0 0.12n {})", num(vdd));
    let reset_high = format!("vreset_b reset_b 0 {}", num(vdd));
    let delay_trial = |to_rise: bool, from: &str, from_rise: bool| -> Vec<String> {
        let (edge, compare) = if to_rise { ("rise", "gt") } else { ("fall", "lt") };
        let from_edge = if from_rise { "rise" } else { "fall" };
        pushout_trial(
            &[
                format!("meas tran trial trig v({from}) val={half} td=2.5n {from_edge}=1 targ v(q) val={half} td=2.5n {edge}=1"),
                "meas tran final find v(q) at=11.9n".into(),
            ],
            &format!("final {compare} {half}"),
        )
    };
    let delay_reference = |to_rise: bool, from: &str, from_rise: bool| -> Vec<String> {
        let edge = if to_rise { "rise" } else { "fall" };
        let from_edge = if from_rise { "rise" } else { "fall" };
        vec![format!(
            "meas tran reference trig v({from}) val={half} td=2.5n {from_edge}=1 targ v(q) val={half} td=2.5n {edge}=1"
        )]
    };
    let make = |sources: Vec<String>, reference: Vec<String>, trial: Vec<String>, guess: f64| Search {
        sources: sources.join("\n"),
        params: vec![("slew_c".into(), RELAXED_SLEW), ("slew_r".into(), 0.1e-9)],
        loads: loads(SEARCH_LOAD),
        tstop: tstop.into(),
        tmax: SEARCH_STEP,
        reference_params: if reference.is_empty() { vec![] } else { vec!["slew_r".into()] },
        reference,
        trial,
        may_fail: vec!["trial".into()],
        relaxed: 3e-9,
        guess,
        floor: -3e-9,
    };
    let v = num(vdd);

    // setup: D settles `offset` before the clock edge
    let setup_rise = make(
        vec![clock.clone(), format!("vd d 0 pwl(0 0 {})", edge_expr("6n-offset", "slew_c", 0.0, vdd)), reset_early.clone()],
        delay_reference(true, "clk", true),
        delay_trial(true, "clk", true),
        0.2e-9,
    );
    let setup_fall = make(
        vec![preclock.clone(), format!("vd d 0 pwl(0 {v} {})", edge_expr("6n-offset", "slew_c", vdd, 0.0)), reset_high.clone()],
        delay_reference(false, "clk", true),
        delay_trial(false, "clk", true),
        0.2e-9,
    );
    // hold: D changes `offset` after the clock edge and must not be taken
    let hold_rise = make(
        vec![preclock.clone(), format!("vd d 0 pwl(0 {v} 2n {v} 2.05n 0 {})", edge_expr("6n+offset", "slew_c", 0.0, vdd)), reset_high.clone()],
        delay_reference(false, "clk", true),
        delay_trial(false, "clk", true),
        0.0,
    );
    let hold_fall = make(
        vec![clock.clone(), format!("vd d 0 pwl(0 {v} {})", edge_expr("6n+offset", "slew_c", vdd, 0.0)), reset_early.clone()],
        delay_reference(true, "clk", true),
        delay_trial(true, "clk", true),
        0.0,
    );
    // recovery: RESET_B released `offset` before the clock edge
    let recovery = make(
        vec![clock.clone(), format!("vd d 0 {v}"), format!("vreset_b reset_b 0 pwl(0 0 {})", edge_expr("6n-offset", "slew_c", 0.0, vdd))],
        delay_reference(true, "clk", true),
        delay_trial(true, "clk", true),
        0.2e-9,
    );
    // removal: RESET_B released `offset` after the clock edge, Q must stay low
    let removal = make(
        vec![clock.clone(), format!("vd d 0 {v}"), format!("vreset_b reset_b 0 pwl(0 0 {})", edge_expr("6n+offset", "slew_c", 0.0, vdd))],
        vec![],
        stay_off_trial("meas tran peak max v(q) from=2.5n to=11.9n", RUNT * vdd, vdd),
        0.0,
    );

    let pulse = |sources: Vec<String>, reference: Vec<String>, trial: Vec<String>| Search {
        sources: sources.join("\n"),
        params: vec![("slew_c".into(), 0.1e-9)],
        loads: loads(SEARCH_LOAD),
        tstop: tstop.into(),
        tmax: SEARCH_STEP,
        reference_params: vec!["slew_c".into()],
        reference,
        trial,
        may_fail: vec!["trial".into()],
        relaxed: 4.5e-9,
        guess: 0.4e-9,
        floor: 1e-12,
    };
    // a high pulse on CLK must still load D into Q
    let clock_high = pulse(
        vec![format!("vclk clk 0 pwl({})", pulse_expr("3n", "offset", "slew_c", 0.0, vdd)), format!("vd d 0 {v}"), reset_early.clone()],
        delay_reference(true, "clk", true),
        delay_trial(true, "clk", true),
    );
    // a low pulse on CLK must let the master take D before the next rising edge
    let clock_low = pulse(
        vec![format!("vclk clk 0 pwl({})", pulse_expr("3n", "offset", "slew_c", vdd, 0.0)), format!("vd d 0 {v}"), reset_early.clone()],
        delay_reference(true, "clk", true).into_iter().map(|l| l.replace("td=2.5n rise=1 targ", "td=3n rise=1 targ")).collect(),
        delay_trial(true, "clk", true).into_iter().map(|l| l.replace("td=2.5n rise=1 targ", "td=3n rise=1 targ")).collect(),
    );
    // a low pulse on RESET_B must clear Q for good
    let reset_low = pulse(
        vec![
            format!("vclk clk 0 pwl(0 0 0.5n 0 0.55n {v} 1.5n {v} 1.55n 0)"),
            format!("vd d 0 {v}"),
            format!("vreset_b reset_b 0 pwl({})", pulse_expr("3n", "offset", "slew_c", vdd, 0.0)),
        ],
        delay_reference(false, "reset_b", false),
        delay_trial(false, "reset_b", false),
    );

    let spec = |pin, related, kind, table, search, two_axes| ConstraintSpec { pin, related, kind, table, search, two_axes };
    vec![
        spec("D", "CLK", "setup_rising", "rise_constraint", setup_rise, true),
        spec("D", "CLK", "setup_rising", "fall_constraint", setup_fall, true),
        spec("D", "CLK", "hold_rising", "rise_constraint", hold_rise, true),
        spec("D", "CLK", "hold_rising", "fall_constraint", hold_fall, true),
        spec("RESET_B", "CLK", "recovery_rising", "rise_constraint", recovery, true),
        spec("RESET_B", "CLK", "removal_rising", "rise_constraint", removal, true),
        spec("CLK", "CLK", "min_pulse_width", "rise_constraint", clock_high, false),
        spec("CLK", "CLK", "min_pulse_width", "fall_constraint", clock_low, false),
        spec("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", reset_low, false),
    ]
}

fn released(vdd: f64) -> Wave {
    Wave::new(0.0).edge(0.1e-9, 0.02e-9, vdd)
}

/// Levels of the inputs and the stored Q.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct State {
    pub clk: bool,
    pub d: bool,
    pub reset_b: bool,
    pub q: bool,
}

impl State {
    fn set(mut self, pin: &str, level: bool) -> State {
        match pin {
            "CLK" => self.clk = level,
            "D" => self.d = level,
            _ => self.reset_b = level,
        }
        self
    }

    /// The state after `pin` moves to `level`.
    fn after(self, pin: &str, level: bool) -> State {
        let mut next = self.set(pin, level);
        if !next.reset_b {
            next.q = false;
        } else if pin == "CLK" && level && !self.clk {
            next.q = next.d;
        }
        next
    }

    /// RESET_B low holds Q low.
    fn reachable(&self) -> bool {
        self.reset_b || !self.q
    }
}

/// Liberty name and node of each input, and whether it rests high between toggles.
const PINS: [(&str, &str, bool); 3] = [("CLK", "clk", false), ("D", "d", false), ("RESET_B", "reset_b", true)];

fn rests_high(pin: &str) -> bool {
    PINS.iter().any(|(name, _, high)| *name == pin && *high)
}

/// Every combination of the other inputs and Q that can occur, with `pin`
/// at its resting level.
pub fn states(pin: &str) -> Vec<State> {
    let rest = rests_high(pin);
    let mut out: Vec<State> = Vec::new();
    for reset_b in [true, false] {
        for clk in [false, true] {
            for d in [false, true] {
                for q in [false, true] {
                    let state = State { clk, d, reset_b, q }.set(pin, rest);
                    let reachable = state.reachable() || state.set(pin, !rest).reachable();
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
    let levels = [("CLK", state.clk), ("D", state.d), ("RESET_B", state.reset_b), ("Q", state.q), ("Q_N", !state.q)];
    power_when(&levels.into_iter().filter(|(name, _)| *name != pin).collect::<Vec<_>>())
}

/// Waves that set a state before `pin` toggles, with the pin at its level
/// before the one measured edge where only one is. Q low with CLK low comes
/// from the reset at the start; any other state is loaded by a clock edge at
/// 0.3 ns and D then set while CLK is high.
pub fn quiet_state(pin: &str, state: &State, vdd: f64) -> QuietState {
    let (rise, fall) = edges(pin, state);
    let state = &match (rise, fall) {
        (Edge::Measured, Edge::Measured) => *state,
        (Edge::Measured, _) => state.set(pin, false),
        _ => state.set(pin, true),
    };
    let level = |high: bool| if high { vdd } else { 0.0 };
    let reset_b = if state.reset_b { released(vdd) } else { Wave::new(0.0) };
    let (clk, d, settled) = if !state.clk && !state.q {
        (Wave::new(0.0), Wave::new(level(state.d)), 0.0)
    } else {
        let mut clk = Wave::new(0.0).edge(0.3e-9, SETUP_SLEW, vdd);
        if !state.clk {
            clk = clk.edge(1.0e-9, SETUP_SLEW, 0.0);
        }
        let mut d = Wave::new(level(state.q));
        if state.d != state.q {
            d = d.edge(1.4e-9, SETUP_SLEW, level(state.d));
        }
        (clk, d, STATE_SETTLE)
    };
    let mut waves = vec![("CLK", "clk", clk), ("D", "d", d), ("RESET_B", "reset_b", reset_b)];
    let position = waves.iter().position(|(name, _, _)| *name == pin).expect("an input of the flip-flop");
    let (_, _, pin_wave) = waves.remove(position);
    QuietState {
        when: when(pin, state),
        pin_wave,
        others: waves.into_iter().map(|(_, node, wave)| (node.to_string(), wave)).collect(),
        outputs: vec![("q", state.q), ("q_n", !state.q)],
        settled,
        rise,
        fall,
    }
}

/// Pin capacitance and the energy of every input in every state.
pub fn pins(bench: &Bench, result: &mut CellResult) -> Result<()> {
    let vdd = bench.corner.vdd;
    for (name, pin, rests_high) in PINS {
        let states = states(name).iter().map(|state| quiet_state(name, state, vdd)).collect();
        quiet_input(bench, result, &QuietInput { pin, name, rests_high, states }, &loads(LOADS[0]))?;
    }
    Ok(())
}

/// Static power of every state, from all sources, after the state is set.
pub fn leakage(bench: &Bench, result: &mut CellResult) -> Result<()> {
    let vdd = bench.corner.vdd;
    let mut states = Vec::new();
    for reset_b in [false, true] {
        for q in [false, true] {
            if !reset_b && q {
                continue;
            }
            for clk in [false, true] {
                for d in [false, true] {
                    states.push((clk, d, reset_b, q));
                }
            }
        }
    }
    let level = |on: bool| if on { vdd } else { 0.0 };
    let points: Vec<Point> = states
        .iter()
        .map(|(clk, d, reset_b, q)| {
            // load Q with a clock edge, then move the inputs to the state
            let mut clock = Wave::new(0.0).edge(0.5e-9, SETUP_SLEW, vdd);
            if !clk {
                clock = clock.edge(1.0e-9, SETUP_SLEW, 0.0);
            }
            let mut data = Wave::new(level(*q));
            if d != q {
                data = data.edge(1.5e-9, SETUP_SLEW, level(*d));
            }
            let mut reset = released(vdd);
            if !reset_b {
                reset = reset.edge(2.0e-9, SETUP_SLEW, 0.0);
            }
            leakage_point(vec![("clk".into(), clock), ("d".into(), data), ("reset_b".into(), reset)], &INPUTS, "q", loads(LOADS[0]))
        })
        .collect();
    let values = bench.sweep("leakage", &points, points.len())?;
    for ((clk, d, reset_b, q), value) in states.iter().zip(values) {
        if (value["output_level"] > vdd / 2.0) != *q {
            anyhow::bail!("leakage state of {}: Q did not reach {}", bench.cell, *q as u8);
        }
        let power = static_power(&value, vdd, &[("clk", *clk), ("d", *d), ("reset_b", *reset_b)]).with_context(|| format!("leakage state of {}", bench.cell))?;
        let when = state_when(&[("CLK", *clk), ("D", *d), ("RESET_B", *reset_b), ("Q", *q), ("Q_N", !q)]);
        result.leakage.push((when, power));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    use Edge::{Impossible, Measured, Switching};

    // hand figures: 4 nA of leakage, 10 fF loads at 1.08 V
    #[test]
    fn energy_is_supply_charge_less_leakage_and_the_rising_load() {
        let mut values = Values::from([("quiet".to_string(), -2e-18), ("clear".to_string(), -5e-14), ("first".to_string(), -3e-14)]);
        energies(&mut values, 1.08, 1e-14, &[("clear", 3e-9), ("first", 1e-9)], (1.0e-9, 1.5e-9));
        assert!((values["clear_energy"] - 4.232304e-14).abs() < 1e-22, "{}", values["clear_energy"]);
        assert!((values["first_energy"] - 2.073168e-14).abs() < 1e-22, "{}", values["first_energy"]);
        assert!(energies_missing_a_window_panics());
    }

    fn energies_missing_a_window_panics() -> bool {
        std::panic::catch_unwind(|| {
            let mut values = Values::from([("quiet".to_string(), -2e-18)]);
            energies(&mut values, 1.08, 1e-14, &[("clear", 3e-9)], (1.0e-9, 1.5e-9));
        })
        .is_err()
    }

    // the RESET_B fall keeps 1.1 ns after the last setting edge, where the
    // supply current after an edge has fallen to its static level
    #[test]
    fn the_clear_quiet_window_lies_between_the_last_edge_and_the_event() {
        for slew in [SLEWS[0], SLEWS[SLEWS.len() - 1]] {
            for load in [LOADS[0], LOADS[LOADS.len() - 1]] {
                let times = ClearTimes::new(slew, load);
                let last = times.set + 0.2e-9;
                assert!(times.quiet.0 - last >= 1.0e-9, "{slew} {load}");
                assert!((times.at - ramp_time(slew) / 2.0 - times.quiet.1).abs() < 1e-15);
                assert!(times.quiet.0 - last >= 1.0e-9 + 30e3 * load, "{slew} {load}");
                assert!(times.tstop > times.at + ramp_time(slew) / 2.0 + energy_window(load) - 1e-15);
            }
        }
        for (state, _, _) in CLEAR_POWER {
            assert!(CLEAR_SIDES.contains(&state));
        }
    }

    fn classes(pin: &str) -> Vec<(String, Edge, Edge)> {
        states(pin).iter().map(|state| (when(pin, state), edges(pin, state).0, edges(pin, state).1)).collect()
    }

    fn expected(rows: &[(&str, Edge, Edge)]) -> Vec<(String, Edge, Edge)> {
        rows.iter().map(|(when, rise, fall)| (when.to_string(), *rise, *fall)).collect()
    }

    // CLK rising loads D, so it switches Q wherever D differs from Q with
    // RESET_B high; RESET_B low holds Q low
    #[test]
    fn clock_states_and_edges() {
        assert_eq!(
            classes("CLK"),
            expected(&[
                ("(!D * RESET_B * !Q * Q_N)", Measured, Measured),
                ("(!D * RESET_B * Q * !Q_N)", Switching, Measured),
                ("(D * RESET_B * !Q * Q_N)", Switching, Measured),
                ("(D * RESET_B * Q * !Q_N)", Measured, Measured),
                ("(!D * !RESET_B * !Q * Q_N)", Measured, Measured),
                ("(D * !RESET_B * !Q * Q_N)", Measured, Measured),
            ])
        );
    }

    #[test]
    fn data_states_and_edges() {
        assert_eq!(
            classes("D"),
            expected(&[
                ("(!CLK * RESET_B * !Q * Q_N)", Measured, Measured),
                ("(!CLK * RESET_B * Q * !Q_N)", Measured, Measured),
                ("(CLK * RESET_B * !Q * Q_N)", Measured, Measured),
                ("(CLK * RESET_B * Q * !Q_N)", Measured, Measured),
                ("(!CLK * !RESET_B * !Q * Q_N)", Measured, Measured),
                ("(CLK * !RESET_B * !Q * Q_N)", Measured, Measured),
            ])
        );
    }

    // with Q high RESET_B can only be high, and its fall clears Q
    #[test]
    fn reset_states_and_edges() {
        assert_eq!(
            classes("RESET_B"),
            expected(&[
                ("(!CLK * !D * !Q * Q_N)", Measured, Measured),
                ("(!CLK * !D * Q * !Q_N)", Impossible, Switching),
                ("(!CLK * D * !Q * Q_N)", Measured, Measured),
                ("(!CLK * D * Q * !Q_N)", Impossible, Switching),
                ("(CLK * !D * !Q * Q_N)", Measured, Measured),
                ("(CLK * !D * Q * !Q_N)", Impossible, Switching),
                ("(CLK * D * !Q * Q_N)", Measured, Measured),
                ("(CLK * D * Q * !Q_N)", Impossible, Switching),
            ])
        );
    }

    #[test]
    fn every_state_that_can_occur_is_enumerated_once() {
        for (pin, count) in [("CLK", 6), ("D", 6), ("RESET_B", 8)] {
            let found = states(pin);
            assert_eq!(found.len(), count, "{pin}");
            let whens: Vec<String> = found.iter().map(|state| when(pin, state)).collect();
            for (index, text) in whens.iter().enumerate() {
                assert!(!whens[index + 1..].contains(text), "{pin} {text}");
            }
            assert!(found.iter().all(|state| !(state.q && !state.reset_b && pin != "RESET_B")));
        }
    }

    #[test]
    fn a_measured_fall_after_a_switching_rise_starts_with_the_clock_high() {
        let state = State { clk: false, d: false, reset_b: true, q: true };
        let waves = quiet_state("CLK", &state, 1.08);
        assert_eq!((waves.rise, waves.fall), (Switching, Measured));
        assert_eq!(waves.when, "(!D * RESET_B * Q * !Q_N)");
        assert_eq!(waves.pin_wave.level(), 1.08);
        assert!(waves.pin_wave.last_time() < STATE_SETTLE);
        let d = &waves.others.iter().find(|(node, _)| node == "d").unwrap().1;
        assert_eq!(d.points()[0].1, 1.08);
        assert_eq!(d.level(), 0.0);
        assert_eq!(waves.outputs, vec![("q", true), ("q_n", false)]);
    }

    // the first state gives the pin capacitance, which stays where it was measured before
    #[test]
    fn the_first_state_is_the_capacitance_state() {
        assert_eq!(classes("CLK")[0].0, "(!D * RESET_B * !Q * Q_N)");
        assert_eq!(classes("D")[0].0, "(!CLK * RESET_B * !Q * Q_N)");
        assert_eq!(classes("RESET_B")[0].0, "(!CLK * !D * !Q * Q_N)");
        let state = quiet_state("RESET_B", &states("RESET_B")[0], 1.08);
        assert_eq!(state.settled, 0.0);
        assert_eq!(state.pin_wave.points(), released(1.08).points());
    }

    #[test]
    fn a_stored_high_is_loaded_by_a_clock_edge_before_the_toggle() {
        let state = State { clk: false, d: false, reset_b: true, q: true };
        let waves = quiet_state("D", &state, 1.08);
        assert_eq!(waves.settled, STATE_SETTLE);
        assert_eq!(waves.outputs, vec![("q", true), ("q_n", false)]);
        let clk = &waves.others.iter().find(|(node, _)| node == "clk").unwrap().1;
        assert_eq!(clk.level(), 0.0);
        assert!(clk.last_time() < STATE_SETTLE);
        assert_eq!(waves.pin_wave.level(), 0.0);
    }
}
