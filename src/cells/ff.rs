use super::bench::{Bench, Measure, Point, Search};
use super::grid::{Values, SLEWS};
use super::*;
use crate::deck::{num, ramp_time, Wave};
use crate::description::{Description, Role};
use anyhow::Result;

/// The flip-flops whose pins these procedures drive.
pub fn supported(description: &Description) -> Result<()> {
    let roles: Vec<(&str, Role)> = description.pins.iter().map(|p| (p.name.as_str(), p.role)).collect();
    let mut known = vec![("Q", Role::Output), ("Q_N", Role::Output), ("CLK", Role::Clock), ("D", Role::Data), ("RESET_B", Role::Clear)];
    if description.has(Role::ScanData) {
        known.extend([("SCD", Role::ScanData), ("SCE", Role::ScanEnable)]);
    }
    if description.has(Role::Preset) {
        known.push(("SET_B", Role::Preset));
    }
    known.extend([("VDD", Role::Power), ("VSS", Role::Ground)]);
    if roles != known {
        anyhow::bail!("{}: the flip-flop procedures drive Q, Q_N, CLK, D, RESET_B, and SCD, SCE and SET_B where present, in that order", description.name);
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

/// Waves for the inputs that a stimulus leaves alone: scan held off and SET_B released.
fn fill(bench: &Bench, mut waves: Vec<(String, Wave)>) -> Vec<(String, Wave)> {
    for input in &bench.inputs {
        if !waves.iter().any(|(name, _)| name == input) {
            let level = if input == "set_b" { bench.corner.vdd } else { 0.0 };
            waves.push((input.clone(), Wave::new(level)));
        }
    }
    waves
}

/// Source lines for the inputs that a search deck leaves alone, as `fill` holds them.
fn held_sources(bench: &Bench, mut sources: Vec<String>) -> String {
    for input in &bench.inputs {
        let prefix = format!("v{input} {input} ");
        if !sources.iter().any(|line| line.starts_with(&prefix)) {
            let level = if input == "set_b" { bench.corner.vdd } else { 0.0 };
            sources.push(format!("{prefix}0 {}", num(level)));
        }
    }
    sources.join("\n")
}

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

/// A side state of the clock arc: the asynchronous pins, and for a scan
/// flip-flop the scan enable and the level of the data input it does not take.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ClockSide {
    pub reset_b: bool,
    pub set_b: bool,
    pub sce: bool,
    pub other: bool,
}

impl ClockSide {
    fn name(&self, flop: &Flop) -> String {
        let mut parts = Vec::new();
        if flop.scan {
            parts.push(format!("SCE={}", self.sce as u8));
            parts.push(format!("{}={}", if self.sce { "D" } else { "SCD" }, self.other as u8));
        }
        parts.push(format!("RESET_B={}", self.reset_b as u8));
        if flop.preset {
            parts.push(format!("SET_B={}", self.set_b as u8));
        }
        parts.join(" ")
    }
}

/// Side states of the clock arc: those that must load D (or SCD) and those
/// that must hold Q.
fn clock_sides(flop: &Flop) -> Vec<ClockSide> {
    let plain = ClockSide { reset_b: true, set_b: true, sce: false, other: false };
    let mut sides = Vec::new();
    if flop.scan {
        for sce in [false, true] {
            for other in [false, true] {
                sides.push(ClockSide { sce, other, ..plain });
            }
        }
    } else {
        sides.push(plain);
    }
    sides.push(ClockSide { reset_b: false, ..plain });
    if flop.preset {
        sides.push(ClockSide { set_b: false, ..plain });
    }
    sides
}

fn clock_arc(bench: &Bench, slew: f64, load: f64, side: ClockSide, probe: bool) -> Point {
    let vdd = bench.corner.vdd;
    let ramp = ramp_time(slew);
    let ClockTimes { first, fall, data, second, tstop } = ClockTimes::new(slew, load);
    let reset_level = if side.reset_b { vdd } else { 0.0 };
    let level = |high: bool| if high { vdd } else { 0.0 };
    let (taken, other) = if side.sce { ("scd", "d") } else { ("d", "scd") };
    let mut waves = vec![
        ("clk".to_string(), Wave::new(0.0).edge(first, slew, vdd).edge(fall, slew, 0.0).edge(second, slew, vdd)),
        (taken.to_string(), Wave::new(vdd).edge(data, SETUP_SLEW, 0.0)),
        ("reset_b".to_string(), Wave::new(0.0).edge(0.1e-9, 0.02e-9, reset_level.max(1e-9))),
    ];
    if bench.inputs.iter().any(|i| i == "sce") {
        waves.push((other.to_string(), Wave::new(level(side.other))));
        waves.push(("sce".to_string(), Wave::new(level(side.sce))));
    }
    if !side.set_b {
        waves.push(("set_b".to_string(), Wave::new(0.0)));
    }
    let waves = fill(bench, waves);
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

/// Edge times of the clear and preset arcs: CLK rises at `capture` and loads
/// Q, the side state is set by `last`, and the asynchronous pin falls at `at`.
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

/// A side state of the clear or preset arc: CLK, D, the scan pins, and the
/// other asynchronous pin (SET_B for the clear, RESET_B for the preset).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct AsyncSide {
    pub clk: bool,
    pub d: bool,
    pub scd: bool,
    pub sce: bool,
    pub other: bool,
}

impl AsyncSide {
    /// The level that the scan multiplexer passes to the master latch.
    pub fn selected(&self) -> bool {
        if self.sce {
            self.scd
        } else {
            self.d
        }
    }

    /// The state whose tables stand for this one: the scan pins low and D at
    /// the level that this state passes to the master latch.
    pub fn class(&self) -> AsyncSide {
        AsyncSide { d: self.selected(), scd: false, sce: false, ..*self }
    }
}

/// D, SCD and SCE of a clear or preset arc. The pin that the multiplexer
/// selects holds `stored` while CLK rises at the capture edge and moves to its
/// side level at `moves`; SCE and the other data pin hold their side levels
/// throughout. With the scan pins low the waves are the plain flip-flop's.
fn async_data(side: &AsyncSide, stored: bool, moves: f64, vdd: f64) -> Vec<(String, Wave)> {
    let level = |high: bool| if high { vdd } else { 0.0 };
    let moving = |to: bool| {
        let wave = Wave::new(level(stored));
        if to == stored {
            wave
        } else {
            wave.edge(moves, SETUP_SLEW, level(to))
        }
    };
    let mut waves = Vec::new();
    if side.sce {
        waves.push(("d".to_string(), Wave::new(level(side.d))));
        waves.push(("scd".to_string(), moving(side.scd)));
        waves.push(("sce".to_string(), Wave::new(vdd)));
    } else {
        waves.push(("d".to_string(), moving(side.d)));
        if side.scd {
            waves.push(("scd".to_string(), Wave::new(vdd)));
        }
    }
    waves
}

/// Waves of a clear, preset or release arc: CLK loads Q at the capture edge
/// and falls again where the side state has it low, the data pins follow
/// `async_data`, and `asynchronous` drives RESET_B and SET_B.
fn async_waves(bench: &Bench, side: &AsyncSide, stored: bool, times: &ClearTimes, asynchronous: Vec<(String, Wave)>) -> Vec<(String, Wave)> {
    let vdd = bench.corner.vdd;
    let mut clock = Wave::new(0.0).edge(times.capture, SETUP_SLEW, vdd);
    if !side.clk {
        clock = clock.edge(times.set, SETUP_SLEW, 0.0);
    }
    let mut data = async_data(side, stored, times.set + 0.2e-9, vdd);
    let extra = data.split_off(1);
    let mut waves = vec![("clk".to_string(), clock)];
    waves.extend(data);
    waves.extend(asynchronous);
    waves.extend(extra);
    fill(bench, waves)
}

fn clear_arc(bench: &Bench, slew: f64, load: f64, side: AsyncSide, probe: bool) -> Point {
    let vdd = bench.corner.vdd;
    let ramp = ramp_time(slew);
    let times = ClearTimes::new(slew, load);
    let (quiet, at, tstop) = (times.quiet, times.at, times.tstop);
    let mut asynchronous = vec![("reset_b".to_string(), Wave::new(0.0).edge(0.1e-9, 0.02e-9, vdd).edge(at, slew, 0.0))];
    if !side.other {
        asynchronous.push(("set_b".to_string(), Wave::new(vdd).edge(times.set + 0.2e-9, SETUP_SLEW, 0.0)));
    }
    let waves = async_waves(bench, &side, true, &times, asynchronous);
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

/// SET_B falls onto a stored 0: Q rises and Q_N falls. With RESET_B low
/// throughout, the clear holds Q low until SET_B falls.
fn preset_arc(bench: &Bench, slew: f64, load: f64, side: AsyncSide, probe: bool) -> Point {
    let vdd = bench.corner.vdd;
    let ramp = ramp_time(slew);
    let times = ClearTimes::new(slew, load);
    let (quiet, at, tstop) = (times.quiet, times.at, times.tstop);
    let reset = if side.other { released(vdd) } else { Wave::new(0.0) };
    let waves = async_waves(bench, &side, false, &times, vec![("reset_b".to_string(), reset), ("set_b".to_string(), Wave::new(vdd).edge(at, slew, 0.0))]);
    let measures = if probe {
        swing_measures(&["q", "q_n"], at - ramp, tstop)
    } else {
        vec![
            Measure::Delay { name: "q_preset".into(), from: "set_b".into(), from_rise: false, to: "q".into(), to_rise: true, after: at - ramp },
            Measure::Slew { name: "q_preset_slew".into(), pin: "q".into(), rise: true, after: at - ramp },
            Measure::Delay { name: "qn_clear".into(), from: "set_b".into(), from_rise: false, to: "q_n".into(), to_rise: false, after: at - ramp },
            Measure::Slew { name: "qn_clear_slew".into(), pin: "q_n".into(), rise: false, after: at - ramp },
            Measure::Charge { name: "quiet".into(), from: quiet.0, to: quiet.1 },
            Measure::Charge { name: "preset".into(), from: at - ramp / 2.0, to: tstop },
        ]
    };
    Point { waves, loads: loads(load), tstop, tmax: step_for(slew), measures }
}

/// SET_B rises while RESET_B stays low: with both asserted Q stands high
/// (the preset wins), and releasing SET_B lets the clear take Q low and Q_N
/// high. Both pins are low from the start; the data pins hold their side
/// levels throughout.
fn release_arc(bench: &Bench, slew: f64, load: f64, side: AsyncSide, probe: bool) -> Point {
    let vdd = bench.corner.vdd;
    let ramp = ramp_time(slew);
    let times = ClearTimes::new(slew, load);
    let (quiet, at, tstop) = (times.quiet, times.at, times.tstop);
    let asynchronous = vec![("reset_b".to_string(), Wave::new(0.0)), ("set_b".to_string(), Wave::new(0.0).edge(at, slew, vdd))];
    let waves = async_waves(bench, &side, side.selected(), &times, asynchronous);
    let measures = if probe {
        swing_measures(&["q", "q_n"], at - ramp, tstop)
    } else {
        vec![Measure::Charge { name: "quiet".into(), from: quiet.0, to: quiet.1 }, Measure::Charge { name: "release".into(), from: at - ramp / 2.0, to: tstop }]
    };
    Point { waves, loads: loads(load), tstop, tmax: step_for(slew), measures }
}

/// The energy of each state of an asynchronous event under its own name,
/// for events that carry energy and no timing.
fn energy_values(
    bench: &Bench,
    points: &[(f64, f64)],
    sides: &[(AsyncSide, String)],
    arc: impl Fn(f64, f64, AsyncSide) -> Point,
    window: &str,
) -> Result<Vec<Values>> {
    let vdd = bench.corner.vdd;
    let mut out = vec![Values::new(); points.len()];
    for (side, name) in sides {
        let values = both(bench, points, |s, l| arc(s, l, *side), window)?;
        for ((value, merged), (slew, load)) in values.into_iter().zip(out.iter_mut()).zip(points) {
            let mut value = value;
            let times = ClearTimes::new(*slew, *load);
            energies(&mut value, vdd, *load, &[(window, times.tstop - times.at + ramp_time(*slew) / 2.0)], times.quiet);
            merged.insert(name.clone(), value[&format!("{window}_energy")]);
        }
    }
    Ok(out)
}

fn both(bench: &Bench, points: &[(f64, f64)], make: impl Fn(f64, f64) -> Point, procedure: &str) -> Result<Vec<Values>> {
    let list: Vec<Point> = points.iter().map(|(s, c)| make(*s, *c)).collect();
    bench.sweep(procedure, &list, 7)
}

const CLOCK_MEASURES: [&str; 10] =
    ["q_rise", "q_rise_slew", "q_fall", "q_fall_slew", "qn_rise", "qn_rise_slew", "qn_fall", "qn_fall_slew", "first_energy", "second_energy"];

/// The clock arc of sg13g2_dfrbp_1 and _2 (RESET_B high).
pub fn clock_values(bench: &Bench, points: &[(f64, f64)]) -> Result<Vec<Values>> {
    let side = ClockSide { reset_b: true, set_b: true, sce: false, other: false };
    clock_state_values(bench, points, side, "clk-q")
}

fn clock_state_values(bench: &Bench, points: &[(f64, f64)], side: ClockSide, procedure: &str) -> Result<Vec<Values>> {
    let vdd = bench.corner.vdd;
    let mut values = both(bench, points, |s, c| clock_arc(bench, s, c, side, false), procedure)?;
    for (value, (slew, load)) in values.iter_mut().zip(points) {
        let ramp = ramp_time(*slew);
        let ClockTimes { first, fall, second, tstop, .. } = ClockTimes::new(*slew, *load);
        energies(value, vdd, *load, &[("first", fall - first), ("second", tstop - second + ramp / 2.0)], QUIET);
    }
    Ok(values)
}

/// Delays, slews and energies of the clock arc, each measure taken from its
/// slowest side state; a plain flip-flop has one.
fn clock_over(bench: &Bench, points: &[(f64, f64)], sides: &[(ClockSide, String)]) -> Result<Vec<Values>> {
    if let [(side, _)] = sides {
        if !side.sce && side.reset_b && side.set_b && !bench.inputs.iter().any(|i| i == "sce") {
            return clock_values(bench, points);
        }
    }
    let mut per_state = Vec::new();
    for (side, name) in sides {
        per_state.push(clock_state_values(bench, points, *side, &format!("clk-q {name}"))?);
    }
    slowest(&per_state, &CLOCK_MEASURES)
}

fn async_name(flop: &Flop, side: &AsyncSide, other: &str) -> String {
    let mut name = format!("CLK={} D={}", side.clk as u8, side.d as u8);
    if flop.scan && (side.scd || side.sce) {
        name += &format!(" SCD={} SCE={}", side.scd as u8, side.sce as u8);
    }
    if flop.preset {
        name += &format!(" {other}={}", side.other as u8);
    }
    name
}

/// The `when` of a clear or preset power group: the side state.
fn async_when(flop: &Flop, side: &AsyncSide, other: &str) -> String {
    let mut levels = vec![("CLK", side.clk), ("D", side.d)];
    if flop.scan {
        levels.extend([("SCD", side.scd), ("SCE", side.sce)]);
    }
    if flop.preset {
        levels.push((other, side.other));
    }
    power_when(&levels)
}

/// Every state of the other inputs of a clear or preset arc: CLK, D, the scan
/// pins where the cell has them, and each level of the other asynchronous pin
/// in `others`.
fn async_states(flop: &Flop, others: &[bool]) -> Vec<AsyncSide> {
    let scan: &[(bool, bool)] = if flop.scan { &[(false, false), (true, false), (false, true), (true, true)] } else { &[(false, false)] };
    let mut states = Vec::new();
    for clk in [false, true] {
        for d in [false, true] {
            for (scd, sce) in scan {
                for other in others {
                    states.push(AsyncSide { clk, d, scd: *scd, sce: *sce, other: *other });
                }
            }
        }
    }
    states
}

/// Energies of states that share their class's tables may stand this far
/// from the class's own energy at each point simulated.
pub const SHARED_ENERGY_PCT: f64 = 1.0;
pub const SHARED_ENERGY_J: f64 = 0.05e-15;

/// Whether a state's energy agrees with its class's within the bound above.
pub fn shared_energy_agrees(state: f64, class: f64) -> bool {
    let difference = (state - class).abs();
    difference <= SHARED_ENERGY_J || difference <= SHARED_ENERGY_PCT / 100.0 * class.abs()
}

/// The energy of every state of the other inputs of a clear or preset arc
/// at `points`, each against the class whose tables it takes (`AsyncSide::class`).
/// The states of a class differ only in pins that the scan multiplexer does
/// not pass; a state outside the bound is an error. Gives a report line for
/// each class with its farthest state.
fn shared_energies(
    bench: &Bench,
    label: &str,
    states: &[AsyncSide],
    arc: impl Fn(f64, f64, AsyncSide) -> Point,
    window: &str,
    points: &[(f64, f64)],
    name: impl Fn(&AsyncSide) -> String,
) -> Result<Vec<String>> {
    if states.iter().all(|s| s.class() == *s) {
        return Ok(Vec::new());
    }
    let vdd = bench.corner.vdd;
    let mut list = Vec::new();
    for (slew, load) in points {
        for state in states {
            list.push(arc(*slew, *load, *state));
        }
    }
    let mut values = bench.sweep(&format!("{window} energy states"), &list, 7)?;
    let mut lines = Vec::new();
    let mut farthest: Vec<(AsyncSide, f64, String)> = Vec::new();
    for ((slew, load), chunk) in points.iter().zip(values.chunks_mut(states.len())) {
        let times = ClearTimes::new(*slew, *load);
        for value in chunk.iter_mut() {
            energies(value, vdd, *load, &[(window, times.tstop - times.at + ramp_time(*slew) / 2.0)], times.quiet);
        }
        let energy = |side: &AsyncSide| -> Result<f64> {
            let index = states.iter().position(|s| s == side).ok_or_else(|| anyhow::anyhow!("{label}: the class of a state is not among the states"))?;
            Ok(chunk[index][&format!("{window}_energy")])
        };
        for state in states {
            let class = state.class();
            if class == *state {
                continue;
            }
            let (own, theirs) = (energy(state)?, energy(&class)?);
            if !shared_energy_agrees(own, theirs) {
                anyhow::bail!(
                    "{label} of {}: {} takes the energy of {}, but at {:.4} ns, {:.4} pF it is {:.4} fJ against {:.4} fJ",
                    bench.cell,
                    name(state),
                    name(&class),
                    slew * 1e9,
                    load * 1e12,
                    own * 1e15,
                    theirs * 1e15
                );
            }
            let pct = 100.0 * (own - theirs) / theirs;
            let text = format!("{pct:+.3} % ({} at {:.4} ns, {:.4} pF)", name(state), slew * 1e9, load * 1e12);
            match farthest.iter_mut().find(|(c, _, _)| *c == class) {
                Some(entry) if pct.abs() > entry.1.abs() => {
                    entry.1 = pct;
                    entry.2 = text;
                }
                Some(_) => {}
                None => farthest.push((class, pct, text)),
            }
        }
    }
    for (class, _, text) in farthest {
        lines.push(format!("{label}: the states of {} take its energy, farthest {text}", name(&class)));
    }
    Ok(lines)
}

/// Delays and slews of an asynchronous arc from the slowest of the side
/// states marked timed at each point, and the energy of every side state
/// under its own name.
fn async_values(
    bench: &Bench,
    points: &[(f64, f64)],
    sides: &[(AsyncSide, String, bool)],
    arc: impl Fn(f64, f64, AsyncSide) -> Point,
    window: &str,
    measures: &[&str],
) -> Result<Vec<Values>> {
    let vdd = bench.corner.vdd;
    let mut per_state = Vec::new();
    let mut powers = Vec::new();
    for (side, energy_name, timed) in sides {
        let procedure = if window == "clear" { "clear".to_string() } else { window.to_string() };
        let mut values = both(bench, points, |s, l| arc(s, l, *side), &procedure)?;
        for (value, (slew, load)) in values.iter_mut().zip(points) {
            let times = ClearTimes::new(*slew, *load);
            energies(value, vdd, *load, &[(window, times.tstop - times.at + ramp_time(*slew) / 2.0)], times.quiet);
        }
        powers.push((energy_name.clone(), values.iter().map(|v| v[&format!("{window}_energy")]).collect::<Vec<f64>>()));
        if *timed {
            per_state.push(values);
        }
    }
    let mut merged = slowest(&per_state, measures)?;
    for (index, value) in merged.iter_mut().enumerate() {
        for (name, energies) in &powers {
            value.insert(name.to_string(), energies[index]);
        }
    }
    Ok(merged)
}

/// Q and Q_N with RESET_B and SET_B both held low, from Q stored low and
/// stored high, as clear_preset_var1 and clear_preset_var2.
pub fn clear_preset(bench: &Bench) -> Result<(char, char)> {
    let vdd = bench.corner.vdd;
    let points: Vec<Point> = [false, true]
        .into_iter()
        .map(|stored| {
            // Q is cleared at the start and loaded by a clock edge, then both pins fall
            let data = Wave::new(if stored { vdd } else { 0.0 });
            let waves = fill(
                bench,
                vec![
                    ("clk".to_string(), Wave::new(0.0).edge(0.4e-9, SETUP_SLEW, vdd).edge(1.0e-9, SETUP_SLEW, 0.0)),
                    ("d".to_string(), data),
                    ("reset_b".to_string(), released(vdd).edge(2.0e-9, SETUP_SLEW, 0.0)),
                    ("set_b".to_string(), Wave::new(vdd).edge(2.0e-9, SETUP_SLEW, 0.0)),
                ],
            );
            let measures = vec![
                Measure::Value { name: "stored".into(), pin: "q".into(), at: 1.9e-9 },
                Measure::Value { name: "q".into(), pin: "q".into(), at: 6.0e-9 },
                Measure::Value { name: "q_n".into(), pin: "q_n".into(), at: 6.0e-9 },
            ];
            Point { waves, loads: loads(bench.description.first_load()), tstop: 6.0e-9, tmax: 20e-12, measures }
        })
        .collect();
    let values = bench.sweep("clear and preset", &points, points.len())?;
    bench.progress("clear and preset");
    let mut found = Vec::new();
    for (stored, value) in [false, true].into_iter().zip(&values) {
        if (value["stored"] > vdd / 2.0) != stored {
            anyhow::bail!("{}: the clock edge did not store {} before clear and preset", bench.cell, stored as u8);
        }
        found.push((var(value["q"], vdd)?, var(value["q_n"], vdd)?));
    }
    if found[0] != found[1] {
        anyhow::bail!("{}: with clear and preset asserted Q and Q_N follow the stored value ({:?} against {:?})", bench.cell, found[0], found[1]);
    }
    Ok(found[0])
}

/// A clear_preset_var value from an output level: within 10 % of a rail.
pub fn var(level: f64, vdd: f64) -> Result<char> {
    if level > (1.0 - RUNT) * vdd {
        Ok('H')
    } else if level < RUNT * vdd {
        Ok('L')
    } else {
        anyhow::bail!("an output at {level:.3} V with clear and preset asserted is at neither rail")
    }
}

pub fn plan<'b>(bench: &'b Bench<'b>) -> Result<Plan<'b>> {
    let mid = (SLEWS[3], bench.description.middle_load());
    let description = &bench.description;
    let clear_preset = if description.has(Role::Preset) { Some(clear_preset(bench)?) } else { None };
    let flop = Flop::of(description, clear_preset)?;
    if flop.preset && !flop.both {
        anyhow::bail!("{}: the clear wins over the preset; the arcs are written for a preset that wins", bench.cell);
    }
    let mut side_states = Vec::new();

    // RESET_B or SET_B low holds the output, so only the others give the clock arc
    let sides = clock_sides(&flop);
    let switching = switching_states(bench, "clk-q", &sides, |side| clock_arc(bench, mid.0, mid.1, *side, true), &["q", "q_n"])?;
    side_states.push(split_states("CLK to Q, Q_N", &sides, &switching, |side| side.name(&flop)));
    for (side, switches) in sides.iter().zip(&switching) {
        if *switches != (side.reset_b && side.set_b) {
            anyhow::bail!("clock arc of {}: {} must {}", bench.cell, side.name(&flop), if *switches { "hold Q" } else { "switch Q" });
        }
    }
    let clock_states: Vec<(ClockSide, String)> = sides.iter().zip(&switching).filter(|(_, s)| **s).map(|(side, _)| (*side, side.name(&flop))).collect();

    // clear: with SET_B low the preset wins and RESET_B moves nothing
    let clear_sides: Vec<AsyncSide> = [(false, false), (false, true), (true, false), (true, true)]
        .into_iter()
        .flat_map(|(clk, d)| {
            let others: &[bool] = if flop.preset { &[true, false] } else { &[true] };
            others.iter().map(move |other| AsyncSide { clk, d, scd: false, sce: false, other: *other })
        })
        .collect();
    let clear_switching = switching_states(bench, "clear", &clear_sides, |side| clear_arc(bench, mid.0, mid.1, *side, true), &["q", "q_n"])?;
    side_states.push(split_states("RESET_B to Q, Q_N", &clear_sides, &clear_switching, |side| async_name(&flop, side, "SET_B")));
    for (side, switches) in clear_sides.iter().zip(&clear_switching) {
        if *switches != side.other {
            anyhow::bail!("clear arc of {}: {} must {}", bench.cell, async_name(&flop, side, "SET_B"), if *switches { "hold Q" } else { "switch Q" });
        }
    }
    let clear_states: Vec<(AsyncSide, String, bool)> =
        clear_sides.iter().zip(&clear_switching).filter(|(_, s)| **s).map(|(side, _)| (*side, clear_energy(side), true)).collect();
    let clear_when = if flop.preset { Some("SET_B") } else { None };
    // the energy stands in every state in which RESET_B falling clears Q: each
    // takes the tables of the state that passes the same level to the master
    // latch, after a check of all of them at two points
    let energy_points = [mid, (SLEWS[SLEWS.len() - 1], bench.description.first_load())];
    let clear_all = async_states(&flop, &[true]);
    let mut notes = shared_energies(
        bench,
        "RESET_B energy",
        &clear_all,
        |s, l, side| clear_arc(bench, s, l, side, false),
        "clear",
        &energy_points,
        |side| async_name(&flop, side, "SET_B"),
    )?;

    let clock = DelaySource {
        label: "CLK to Q, Q_N",
        gated: vec!["q_rise", "q_rise_slew", "q_fall", "q_fall_slew", "qn_rise", "qn_rise_slew", "qn_fall", "qn_fall_slew"],
        evaluate: Box::new(move |points| clock_over(bench, points, &clock_states)),
        groups: vec![
            GroupSpec {
                pin: "Q",
                related: "CLK",
                timing_type: Some("rising_edge"),
                sense: Some("non_unate"),
                when: None,
                tables: vec![("cell_rise", "q_rise"), ("rise_transition", "q_rise_slew"), ("cell_fall", "q_fall"), ("fall_transition", "q_fall_slew")],
            },
            GroupSpec {
                pin: "Q_N",
                related: "CLK",
                timing_type: Some("rising_edge"),
                sense: Some("non_unate"),
                when: None,
                tables: vec![("cell_rise", "qn_rise"), ("rise_transition", "qn_rise_slew"), ("cell_fall", "qn_fall"), ("fall_transition", "qn_fall_slew")],
            },
        ],
        // the whole event's energy stands on both outputs, as each of them switches in it
        power: vec![
            PowerSpec { pin: "Q", related: "CLK", when: None, rise: Some("first_energy"), fall: Some("second_energy") },
            PowerSpec { pin: "Q_N", related: "CLK", when: None, rise: Some("second_energy"), fall: Some("first_energy") },
        ],
    };
    // as on the clock arc, the whole event's energy stands on both outputs,
    // and RESET_B rising switches neither
    let clear_power: Vec<PowerSpec> = clear_all
        .iter()
        .flat_map(|side| {
            let when = async_when(&flop, side, "SET_B");
            let name: &'static str = energy_name(&clear_energy(&side.class()));
            [
                PowerSpec { pin: "Q", related: "RESET_B", when: Some(when.clone()), rise: None, fall: Some(name) },
                PowerSpec { pin: "Q_N", related: "RESET_B", when: Some(when), rise: Some(name), fall: None },
            ]
        })
        .collect();
    let clear = DelaySource {
        label: "RESET_B to Q, Q_N",
        gated: vec!["q_clear", "q_clear_slew", "qn_preset", "qn_preset_slew"],
        evaluate: Box::new(move |points| {
            async_values(
                bench,
                points,
                &clear_states,
                |s, l, side| clear_arc(bench, s, l, side, false),
                "clear",
                &["q_clear", "q_clear_slew", "qn_preset", "qn_preset_slew"],
            )
        }),
        groups: vec![
            GroupSpec {
                pin: "Q",
                related: "RESET_B",
                timing_type: Some("clear"),
                sense: Some("positive_unate"),
                when: clear_when,
                tables: vec![("cell_fall", "q_clear"), ("fall_transition", "q_clear_slew")],
            },
            GroupSpec {
                pin: "Q_N",
                related: "RESET_B",
                timing_type: Some("preset"),
                sense: Some("negative_unate"),
                when: clear_when,
                tables: vec![("cell_rise", "qn_preset"), ("rise_transition", "qn_preset_slew")],
            },
        ],
        power: clear_power,
    };
    let mut delays = vec![clock, clear];

    if flop.preset {
        // preset, timed with the clear released as the clear is timed with the
        // preset released. Under RESET_B low SET_B still sets Q, but with that
        // state among the side states Q_N's fall slew stood 12 % over every
        // state that sign-off takes for the arc, between grid points at the
        // largest slews; those states carry energy only
        let preset_sides: Vec<AsyncSide> = [(false, false, true), (false, true, true), (true, false, true), (true, true, true)]
            .into_iter()
            .chain([(false, false, false), (false, true, false), (true, false, false), (true, true, false)])
            .map(|(clk, d, other)| AsyncSide { clk, d, scd: false, sce: false, other })
            .collect();
        let preset_switching = switching_states(bench, "preset", &preset_sides, |side| preset_arc(bench, mid.0, mid.1, *side, true), &["q", "q_n"])?;
        let (timed, held): (Vec<_>, Vec<_>) = preset_sides.iter().zip(&preset_switching).partition(|(side, _)| side.other);
        let part = |states: &[(&AsyncSide, &bool)]| -> (Vec<AsyncSide>, Vec<bool>) { states.iter().map(|(a, b)| (**a, **b)).unzip() };
        let ((timed_sides, timed_switching), (held_sides, held_switching)) = (part(&timed), part(&held));
        side_states.push(split_states("SET_B to Q, Q_N", &timed_sides, &timed_switching, |side| async_name(&flop, side, "RESET_B")));
        side_states.push(split_states("SET_B to Q, Q_N energy only", &held_sides, &held_switching, |side| async_name(&flop, side, "RESET_B")));
        if preset_switching.iter().any(|s| !s) {
            anyhow::bail!("preset arc of {}: a side state holds Q", bench.cell);
        }
        let preset_states: Vec<(AsyncSide, String, bool)> = preset_sides.iter().map(|side| (*side, preset_energy(side), side.other)).collect();
        let preset_all = async_states(&flop, &[true, false]);
        notes.extend(shared_energies(
            bench,
            "SET_B energy",
            &preset_all,
            |s, l, side| preset_arc(bench, s, l, side, false),
            "preset",
            &energy_points,
            |side| async_name(&flop, side, "RESET_B"),
        )?);
        // SET_B rising under RESET_B low hands Q to the clear: the energy of
        // that edge stands on the same groups, on Q's fall and Q_N's rise
        let release_sides: Vec<AsyncSide> = preset_sides.iter().filter(|side| !side.other).copied().collect();
        let release_switching = switching_states(bench, "release", &release_sides, |side| release_arc(bench, mid.0, mid.1, *side, true), &["q", "q_n"])?;
        side_states.push(split_states("SET_B rising to Q, Q_N under RESET_B low, energy only", &release_sides, &release_switching, |side| {
            async_name(&flop, side, "RESET_B")
        }));
        if release_switching.iter().any(|s| !s) {
            anyhow::bail!("SET_B rising under RESET_B low of {}: a side state holds Q", bench.cell);
        }
        let release_states: Vec<(AsyncSide, String)> = release_sides.iter().map(|side| (*side, release_energy(side))).collect();
        let release_all = async_states(&flop, &[false]);
        notes.extend(shared_energies(
            bench,
            "SET_B rising energy",
            &release_all,
            |s, l, side| release_arc(bench, s, l, side, false),
            "release",
            &energy_points,
            |side| async_name(&flop, side, "RESET_B"),
        )?);
        let preset_power: Vec<PowerSpec> = preset_all
            .iter()
            .flat_map(|side| {
                let when = async_when(&flop, side, "RESET_B");
                let name: &'static str = energy_name(&preset_energy(&side.class()));
                let release: Option<&'static str> = if side.other { None } else { Some(energy_name(&release_energy(&side.class()))) };
                [
                    PowerSpec { pin: "Q", related: "SET_B", when: Some(when.clone()), rise: Some(name), fall: release },
                    PowerSpec { pin: "Q_N", related: "SET_B", when: Some(when), rise: release, fall: Some(name) },
                ]
            })
            .collect();
        delays.push(DelaySource {
            label: "SET_B to Q, Q_N",
            gated: vec!["q_preset", "q_preset_slew", "qn_clear", "qn_clear_slew"],
            evaluate: Box::new(move |points| {
                let mut values = async_values(
                    bench,
                    points,
                    &preset_states,
                    |s, l, side| preset_arc(bench, s, l, side, false),
                    "preset",
                    &["q_preset", "q_preset_slew", "qn_clear", "qn_clear_slew"],
                )?;
                let released = energy_values(bench, points, &release_states, |s, l, side| release_arc(bench, s, l, side, false), "release")?;
                for (value, energies) in values.iter_mut().zip(released) {
                    value.extend(energies);
                }
                Ok(values)
            }),
            groups: vec![
                GroupSpec {
                    pin: "Q",
                    related: "SET_B",
                    timing_type: Some("preset"),
                    sense: Some("negative_unate"),
                    when: Some("RESET_B"),
                    tables: vec![("cell_rise", "q_preset"), ("rise_transition", "q_preset_slew")],
                },
                GroupSpec {
                    pin: "Q_N",
                    related: "SET_B",
                    timing_type: Some("clear"),
                    sense: Some("positive_unate"),
                    when: Some("RESET_B"),
                    tables: vec![("cell_fall", "qn_clear"), ("fall_transition", "qn_clear_slew")],
                },
            ],
            power: preset_power,
        });
    }
    Ok(Plan { delays, constraints: constraint_specs(bench, &flop), side_states, clear_preset, notes })
}

fn clear_energy(side: &AsyncSide) -> String {
    format!("clear_energy_clk{}_d{}", side.clk as u8, side.d as u8)
}

fn release_energy(side: &AsyncSide) -> String {
    format!("release_energy_clk{}_d{}", side.clk as u8, side.d as u8)
}

fn preset_energy(side: &AsyncSide) -> String {
    format!("preset_energy_clk{}_d{}_reset{}", side.clk as u8, side.d as u8, side.other as u8)
}

/// Measure names of the per-state energies, which the table code keys as
/// static strings; the set is small and fixed by the state enumeration.
fn energy_name(name: &str) -> &'static str {
    const NAMES: [&str; 16] = [
        "clear_energy_clk0_d0",
        "clear_energy_clk0_d1",
        "clear_energy_clk1_d0",
        "clear_energy_clk1_d1",
        "preset_energy_clk0_d0_reset1",
        "preset_energy_clk0_d1_reset1",
        "preset_energy_clk1_d0_reset1",
        "preset_energy_clk1_d1_reset1",
        "preset_energy_clk0_d0_reset0",
        "preset_energy_clk0_d1_reset0",
        "preset_energy_clk1_d0_reset0",
        "preset_energy_clk1_d1_reset0",
        "release_energy_clk0_d0",
        "release_energy_clk0_d1",
        "release_energy_clk1_d0",
        "release_energy_clk1_d1",
    ];
    NAMES.iter().find(|n| **n == name).copied().unwrap_or_else(|| panic!("{name} is no energy of the state enumeration"))
}

/// Setup and hold of D (and of SCD and SCE on a scan flip-flop), recovery and
/// removal of RESET_B (and SET_B), the race of SET_B against RESET_B, pulse widths.
pub fn constraint_specs(bench: &Bench, flop: &Flop) -> Vec<ConstraintSpec> {
    let vdd = bench.corner.vdd;
    let half = num(vdd / 2.0);
    let clock_edge = "6n";
    let tstop = "12n";
    let clock = format!("vclk clk 0 pwl(0 0 {})", edge_expr(clock_edge, "slew_r", 0.0, vdd));
    let preclock = format!("vclk clk 0 pwl(0 0 0.5n 0 0.55n {v} 1.5n {v} 1.55n 0 {})", edge_expr(clock_edge, "slew_r", 0.0, vdd), v = num(vdd));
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
        vec![format!("meas tran reference trig v({from}) val={half} td=2.5n {from_edge}=1 targ v(q) val={half} td=2.5n {edge}=1")]
    };
    let make = |sources: Vec<String>, reference: Vec<String>, trial: Vec<String>, guess: f64| Search {
        sources: held_sources(bench, sources),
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
        ramp_after: None,
    };
    let v = num(vdd);
    // Q must hold high: its lowest point stays within a tenth of the supply
    let stay_high = stay_on_trial("meas tran trough min v(q) from=2.5n to=11.9n", RUNT * vdd, vdd);

    // setup: the data settles `offset` before the clock edge; hold: it
    // changes `offset` after the clock edge and must not be taken
    let data_tables = {
        let source = "vd d 0";
        [
            make(
                vec![clock.clone(), format!("{source} pwl(0 0 {})", edge_expr("6n-offset", "slew_c", 0.0, vdd)), reset_early.clone()],
                delay_reference(true, "clk", true),
                delay_trial(true, "clk", true),
                0.2e-9,
            ),
            make(
                vec![preclock.clone(), format!("{source} pwl(0 {v} {})", edge_expr("6n-offset", "slew_c", vdd, 0.0)), reset_high.clone()],
                delay_reference(false, "clk", true),
                delay_trial(false, "clk", true),
                0.2e-9,
            ),
            // the data falls at 2 ns so that the clock loads a 0, and the rising ramp must start after it
            Search {
                ramp_after: Some((6e-9, 2.1e-9)),
                ..make(
                    vec![preclock.clone(), format!("{source} pwl(0 {v} 2n {v} 2.05n 0 {})", edge_expr("6n+offset", "slew_c", 0.0, vdd)), reset_high.clone()],
                    delay_reference(false, "clk", true),
                    delay_trial(false, "clk", true),
                    0.0,
                )
            },
            make(
                vec![clock.clone(), format!("{source} pwl(0 {v} {})", edge_expr("6n+offset", "slew_c", vdd, 0.0)), reset_early.clone()],
                delay_reference(true, "clk", true),
                delay_trial(true, "clk", true),
                0.0,
            ),
        ]
    };
    let [setup_rise, setup_fall, hold_rise, hold_fall] = data_tables;

    // the scan flip-flop's data pins reach their levels at 2 ns, as in its
    // data decks, and are also held from time zero, as they are during a
    // long clear or preset; the table takes the greater limit
    let starts = |sources: Vec<String>, reference: Vec<String>, trial: Vec<String>, guess: f64| -> (Search, Vec<Search>) {
        if !flop.scan {
            return (make(sources, reference, trial, guess), vec![]);
        }
        let moved = make(moved_data(sources.clone(), vdd), reference, trial, guess);
        let held = Search { sources: held_sources(bench, sources), ..moved.clone() };
        (moved, vec![held])
    };

    // recovery: RESET_B released `offset` before the clock edge
    let recovery = starts(
        vec![clock.clone(), format!("vd d 0 {v}"), format!("vreset_b reset_b 0 pwl(0 0 {})", edge_expr("6n-offset", "slew_c", 0.0, vdd))],
        delay_reference(true, "clk", true),
        delay_trial(true, "clk", true),
        0.2e-9,
    );
    // removal: RESET_B released `offset` after the clock edge, Q must stay low
    let removal = starts(
        vec![clock.clone(), format!("vd d 0 {v}"), format!("vreset_b reset_b 0 pwl(0 0 {})", edge_expr("6n+offset", "slew_c", 0.0, vdd))],
        vec![],
        stay_off_trial("meas tran peak max v(q) from=2.5n to=11.9n", RUNT * vdd, vdd),
        0.0,
    );

    let pulse = |sources: Vec<String>, reference: Vec<String>, trial: Vec<String>| Search {
        sources: held_sources(bench, sources),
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
        ramp_after: None,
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

    let spec = |pin, related, kind, table, when, search, two_axes| ConstraintSpec { pin, related, kind, table, when, search, also: vec![], two_axes };
    let both = |pin, related, kind, (search, also): (Search, Vec<Search>)| ConstraintSpec { also, ..spec(pin, related, kind, "rise_constraint", None, search, true) };
    let scan_specs = |tables: &[ScanTable]| -> Vec<ConstraintSpec> {
        tables
            .iter()
            .map(|table| {
                let deck = |start: &ScanStart| {
                    let trial = (delay_reference(start.output, "clk", true), delay_trial(start.output, "clk", true));
                    let mut sources = vec![preclock.clone(), reset_high.clone()];
                    sources.extend(table.sources(start, vdd));
                    let mut search = make(sources, trial.0, trial.1, if table.setup { 0.2e-9 } else { 0.0 });
                    if start.before[table.pin] != start.cycle[table.pin] {
                        search.ramp_after = Some((6e-9, 2.1e-9));
                    }
                    search
                };
                let kind = if table.setup { "setup_rising" } else { "hold_rising" };
                let edge = if table.rise { "rise_constraint" } else { "fall_constraint" };
                let (moved, held) = (table.start(), table.held());
                let also = if held == moved { vec![] } else { vec![deck(&held)] };
                ConstraintSpec { also, ..spec(MUX_PINS[table.pin].0, "CLK", kind, edge, Some(table.when), deck(&moved), true) }
            })
            .collect()
    };
    let mut specs = if flop.scan {
        scan_specs(&SCAN_TABLES[..4])
    } else {
        vec![
            spec("D", "CLK", "setup_rising", "rise_constraint", None, setup_rise, true),
            spec("D", "CLK", "setup_rising", "fall_constraint", None, setup_fall, true),
            spec("D", "CLK", "hold_rising", "rise_constraint", None, hold_rise, true),
            spec("D", "CLK", "hold_rising", "fall_constraint", None, hold_fall, true),
        ]
    };
    specs.extend([
        both("RESET_B", "CLK", "recovery_rising", recovery),
        both("RESET_B", "CLK", "removal_rising", removal),
        spec("CLK", "CLK", "min_pulse_width", "rise_constraint", None, clock_high, false),
        spec("CLK", "CLK", "min_pulse_width", "fall_constraint", None, clock_low, false),
        spec("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", None, reset_low, false),
    ]);
    if flop.scan {
        specs.extend(scan_specs(&SCAN_TABLES[4..]));
    }

    if flop.preset {
        let set = |wave: String| format!("vset_b set_b 0 pwl({wave})");
        // recovery: SET_B released `offset` before the clock edge, which must load D = 0
        let set_recovery = starts(
            vec![clock.clone(), "vd d 0 0".to_string(), reset_high.clone(), set(format!("0 0 {}", edge_expr("6n-offset", "slew_c", 0.0, vdd)))],
            delay_reference(false, "clk", true),
            delay_trial(false, "clk", true),
            0.2e-9,
        );
        // removal: SET_B released `offset` after the clock edge, Q must stay set
        let set_removal = starts(
            vec![clock.clone(), "vd d 0 0".to_string(), reset_high.clone(), set(format!("0 0 {}", edge_expr("6n+offset", "slew_c", 0.0, vdd)))],
            vec![],
            stay_high.clone(),
            0.0,
        );
        // both asserted hold Q set; SET_B released `offset` before RESET_B
        // rises lets the clear take Q low, judged on the SET_B to Q delay
        let race = |wave: String| vec!["vclk clk 0 0".to_string(), "vd d 0 0".to_string(), format!("vreset_b reset_b 0 pwl(0 0 {})", edge_expr("6n", "slew_r", 0.0, vdd)), set(wave)];
        let mut race_setup = starts(
            race(format!("0 0 {}", edge_expr("6n-offset", "slew_c", 0.0, vdd))),
            delay_reference(false, "set_b", true),
            delay_trial(false, "set_b", true),
            0.2e-9,
        );
        // the reference arc starts at the constrained pin
        for search in std::iter::once(&mut race_setup.0).chain(race_setup.1.iter_mut()) {
            search.reference_params = vec!["slew_c".into(), "slew_r".into()];
        }
        // SET_B released `offset` after RESET_B rises, Q must stay set
        let race_hold = starts(race(format!("0 0 {}", edge_expr("6n+offset", "slew_c", 0.0, vdd))), vec![], stay_high.clone(), 0.0);
        // a low pulse on SET_B must set Q for good
        let set_low = pulse(
            vec!["vclk clk 0 0".to_string(), "vd d 0 0".to_string(), reset_early.clone(), set(pulse_expr("3n", "offset", "slew_c", vdd, 0.0))],
            delay_reference(true, "set_b", false),
            delay_trial(true, "set_b", false),
        );
        specs.extend([
            both("SET_B", "CLK", "recovery_rising", set_recovery),
            both("SET_B", "CLK", "removal_rising", set_removal),
            both("SET_B", "RESET_B", "non_seq_setup_rising", race_setup),
            both("SET_B", "RESET_B", "non_seq_hold_rising", race_hold),
            spec("SET_B", "SET_B", "min_pulse_width", "fall_constraint", None, set_low, false),
        ]);
    }
    specs
}

/// PWL points of a pin at `from` that moves to `to` at 2 ns, before the measured cycle.
fn settling(from: f64, to: f64) -> String {
    format!("0 {f} 2n {f} 2.05n {}", num(to), f = num(from))
}

/// D, SCD and SCE, held at a level by `sources` or low where it names none,
/// start at the other level and move to it at 2 ns. Held from time zero, a
/// floating node behind the scan multiplexer takes a state that a moved pin
/// never leaves, and SET_B's removal came out 7.5 ps short at -40 C.
fn moved_data(mut sources: Vec<String>, vdd: f64) -> Vec<String> {
    for node in ["d", "scd", "sce"] {
        let prefix = format!("v{node} {node} 0 ");
        let level = match sources.iter().position(|line| line.starts_with(&prefix)) {
            Some(index) => {
                let line = sources.remove(index);
                line[prefix.len()..].trim().parse::<f64>().unwrap_or_else(|_| panic!("{line} holds no level"))
            }
            None => 0.0,
        };
        sources.push(format!("{prefix}pwl({})", settling(vdd - level, level)));
    }
    sources
}

/// D, SCD and SCE, by index into a level triple.
const MUX_PINS: [(&str, &str); 3] = [("D", "d"), ("SCD", "scd"), ("SCE", "sce")];

/// A setup or hold table of a scan flip-flop's data pin: the constrained pin
/// by its index in `MUX_PINS`, its edge, and the levels of the other two.
pub struct ScanTable {
    pub pin: usize,
    pub setup: bool,
    pub rise: bool,
    pub when: &'static str,
    pub others: [bool; 3],
}

const fn scan_table(pin: usize, setup: bool, rise: bool, when: &'static str, others: [bool; 3]) -> ScanTable {
    ScanTable { pin, setup, rise, when, others }
}

// D timed with SCE low, SCD timed with SCE high, and SCE where D and SCD differ
pub const SCAN_TABLES: [ScanTable; 16] = [
    scan_table(0, true, true, "!SCE", [false, false, false]),
    scan_table(0, true, false, "!SCE", [false, false, false]),
    scan_table(0, false, true, "!SCE", [false, false, false]),
    scan_table(0, false, false, "!SCE", [false, false, false]),
    scan_table(1, true, true, "SCE", [false, false, true]),
    scan_table(1, true, false, "SCE", [false, false, true]),
    scan_table(1, false, true, "SCE", [false, false, true]),
    scan_table(1, false, false, "SCE", [false, false, true]),
    scan_table(2, true, true, "(!D * SCD)", [false, true, false]),
    scan_table(2, true, false, "(!D * SCD)", [false, true, false]),
    scan_table(2, false, true, "(!D * SCD)", [false, true, false]),
    scan_table(2, false, false, "(!D * SCD)", [false, true, false]),
    scan_table(2, true, true, "(D * !SCD)", [true, false, false]),
    scan_table(2, true, false, "(D * !SCD)", [true, false, false]),
    scan_table(2, false, true, "(D * !SCD)", [true, false, false]),
    scan_table(2, false, false, "(D * !SCD)", [true, false, false]),
];

/// The value that a clock edge takes from D, SCD and SCE.
fn taken(levels: [bool; 3]) -> bool {
    if levels[2] {
        levels[1]
    } else {
        levels[0]
    }
}

/// How a scan data deck starts: the levels of D, SCD and SCE during the
/// preclock and in the measured cycle, and the value the measured edge gives Q.
#[derive(Debug, PartialEq)]
pub struct ScanStart {
    pub before: [bool; 3],
    pub cycle: [bool; 3],
    pub output: bool,
}

impl ScanTable {
    /// The preclock must load Q opposite to the measured edge. Among the
    /// levels that do, it takes those that leave the most pins to move at
    /// 2 ns, so that the multiplexer carries a circuit's history and not its
    /// DC operating point, which a node of sg13g2_sdfbbp_1 keeps for over
    /// 10 ns at -40 C. A setup's constrained pin moves only at its measured
    /// edge, and SCE, a mode pin, is moved last.
    pub fn start(&self) -> ScanStart {
        let mut cycle = self.others;
        cycle[self.pin] = !self.rise;
        let mut at_edge = cycle;
        if self.setup {
            at_edge[self.pin] = self.rise;
        }
        let output = taken(at_edge);
        let before = (0..8u8)
            .map(|bits| [bits & 1 != 0, bits & 2 != 0, bits & 4 != 0])
            .filter(|levels| taken(*levels) != output && (!self.setup || levels[self.pin] == cycle[self.pin]))
            .max_by_key(|levels| {
                let moved = |pin: usize| levels[pin] != cycle[pin];
                ((0..3).filter(|pin| moved(*pin)).count(), !moved(2), moved(self.pin), levels.map(u8::from))
            })
            .expect("a preclock level that loads the opposite value");
        ScanStart { before, cycle, output }
    }

    /// The start with the pins held: D, SCD and SCE at their levels from
    /// time zero, but for a hold the constrained pin, which is at its other
    /// level at the preclock and moves at 2 ns, as a data pin that was
    /// taken as the other value at the clock edge before.
    pub fn held(&self) -> ScanStart {
        let mut cycle = self.others;
        cycle[self.pin] = !self.rise;
        let mut before = cycle;
        let mut at_edge = cycle;
        if self.setup {
            at_edge[self.pin] = self.rise;
        } else {
            before[self.pin] = !cycle[self.pin];
        }
        let output = taken(at_edge);
        assert!(taken(before) != output, "the held start of {} loads the measured value", MUX_PINS[self.pin].0);
        ScanStart { before, cycle, output }
    }

    /// Source lines of D, SCD and SCE from `start`, the constrained pin's
    /// edge placed around `offset`.
    fn sources(&self, start: &ScanStart, vdd: f64) -> Vec<String> {
        let level = |high: bool| if high { vdd } else { 0.0 };
        MUX_PINS
            .iter()
            .enumerate()
            .map(|(pin, (_, node))| {
                let (before, cycle) = (level(start.before[pin]), level(start.cycle[pin]));
                if pin != self.pin && before == cycle {
                    return format!("v{node} {node} 0 {}", num(cycle));
                }
                let mut wave = if before == cycle { format!("0 {}", num(cycle)) } else { settling(before, cycle) };
                if pin == self.pin {
                    let at = if self.setup { "6n-offset" } else { "6n+offset" };
                    wave = format!("{wave} {}", edge_expr(at, "slew_c", cycle, vdd - cycle));
                }
                format!("v{node} {node} 0 pwl({wave})")
            })
            .collect()
    }
}

fn released(vdd: f64) -> Wave {
    Wave::new(0.0).edge(0.1e-9, 0.02e-9, vdd)
}

/// The optional pins of a flip-flop, and its Q with clear and preset both asserted.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Flop {
    pub scan: bool,
    pub preset: bool,
    /// Q while RESET_B and SET_B are both low, from clear_preset_var1
    pub both: bool,
}

impl Flop {
    pub const PLAIN: Flop = Flop { scan: false, preset: false, both: false };

    /// The flip-flop of a description. With both clear and preset it needs the
    /// simulated clear_preset_var1 and clear_preset_var2, which must be opposite.
    pub fn of(description: &Description, clear_preset: Option<(char, char)>) -> Result<Flop> {
        supported(description)?;
        let scan = description.has(Role::ScanData);
        let preset = description.has(Role::Preset);
        let both = match (preset, clear_preset) {
            (false, _) => false,
            (true, Some(('H', 'L'))) => true,
            (true, Some(('L', 'H'))) => false,
            (true, Some(other)) => anyhow::bail!("{}: clear_preset_var {other:?} is not covered by the state model", description.name),
            (true, None) => anyhow::bail!("{}: the state model needs the simulated clear_preset_var", description.name),
        };
        Ok(Flop { scan, preset, both })
    }

    /// Liberty name, deck node and resting level of each input, in netlist order.
    pub fn pins(&self) -> Vec<(&'static str, &'static str, bool)> {
        let mut pins = vec![("CLK", "clk", false), ("D", "d", false), ("RESET_B", "reset_b", true)];
        if self.scan {
            pins.extend([("SCD", "scd", false), ("SCE", "sce", false)]);
        }
        if self.preset {
            pins.push(("SET_B", "set_b", true));
        }
        pins
    }
}

/// Levels of the inputs and the stored Q. A flip-flop without scan keeps
/// SCD and SCE low, and one without preset keeps SET_B high.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct State {
    pub clk: bool,
    pub d: bool,
    pub reset_b: bool,
    pub scd: bool,
    pub sce: bool,
    pub set_b: bool,
    pub q: bool,
}

impl State {
    pub fn plain(clk: bool, d: bool, reset_b: bool, q: bool) -> State {
        State { clk, d, reset_b, scd: false, sce: false, set_b: true, q }
    }

    fn set(mut self, pin: &str, level: bool) -> State {
        match pin {
            "CLK" => self.clk = level,
            "D" => self.d = level,
            "RESET_B" => self.reset_b = level,
            "SCD" => self.scd = level,
            "SCE" => self.sce = level,
            "SET_B" => self.set_b = level,
            other => panic!("{other} is no input of the flip-flop"),
        }
        self
    }

    fn level(&self, pin: &str) -> bool {
        match pin {
            "CLK" => self.clk,
            "D" => self.d,
            "RESET_B" => self.reset_b,
            "SCD" => self.scd,
            "SCE" => self.sce,
            "SET_B" => self.set_b,
            other => panic!("{other} is no input of the flip-flop"),
        }
    }

    fn next_state(&self) -> bool {
        if self.sce {
            self.scd
        } else {
            self.d
        }
    }

    /// Q as the asynchronous pins force it, if they do.
    fn forced(&self, flop: &Flop) -> Option<bool> {
        match (self.reset_b, self.set_b) {
            (false, false) => Some(flop.both),
            (false, true) => Some(false),
            (true, false) => Some(true),
            (true, true) => None,
        }
    }

    /// The state after `pin` moves to `level`.
    fn after(self, flop: &Flop, pin: &str, level: bool) -> State {
        let mut next = self.set(pin, level);
        if let Some(q) = next.forced(flop) {
            next.q = q;
        } else if pin == "CLK" && level && !self.clk {
            next.q = next.next_state();
        }
        next
    }

    fn reachable(&self, flop: &Flop) -> bool {
        self.forced(flop).map_or(true, |q| q == self.q)
    }
}

/// Every combination of the other inputs and Q that can occur, with `pin`
/// at its resting level.
pub fn states(flop: &Flop, pin: &str) -> Vec<State> {
    let rest = flop.pins().iter().any(|(name, _, high)| *name == pin && *high);
    let set_levels: &[bool] = if flop.preset { &[true, false] } else { &[true] };
    let scan_levels: &[bool] = if flop.scan { &[false, true] } else { &[false] };
    let mut out: Vec<State> = Vec::new();
    for reset_b in [true, false] {
        for &set_b in set_levels {
            for clk in [false, true] {
                for d in [false, true] {
                    for &sce in scan_levels {
                        for &scd in scan_levels {
                            for q in [false, true] {
                                let state = State { clk, d, reset_b, scd, sce, set_b, q }.set(pin, rest);
                                let reachable = state.reachable(flop) || state.set(pin, !rest).reachable(flop);
                                if reachable && !out.contains(&state) {
                                    out.push(state);
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    // the first state gives the pin capacitance and must toggle both ways:
    // SET_B falling onto a stored 0 sets Q, so its first state holds Q high
    if let Some(position) = out.iter().position(|state| edges(flop, pin, state) == (Edge::Measured, Edge::Measured)) {
        let first = out.remove(position);
        out.insert(0, first);
    }
    out
}

/// What `pin` rising and falling do in `state`.
pub fn edges(flop: &Flop, pin: &str, state: &State) -> (Edge, Edge) {
    let edge = |level: bool| {
        let before = state.set(pin, !level);
        if !before.reachable(flop) {
            Edge::Impossible
        } else if before.after(flop, pin, level).q != before.q {
            Edge::Switching
        } else {
            Edge::Measured
        }
    };
    (edge(true), edge(false))
}

pub fn when(flop: &Flop, pin: &str, state: &State) -> String {
    let mut levels: Vec<(&str, bool)> = flop.pins().iter().map(|(name, _, _)| (*name, state.level(name))).collect();
    levels.extend([("Q", state.q), ("Q_N", !state.q)]);
    power_when(&levels.into_iter().filter(|(name, _)| *name != pin).collect::<Vec<_>>())
}

/// Waves that set a state before `pin` toggles, with the pin at its level
/// before the one measured edge where only one is. Q low with CLK low comes
/// from the reset at the start; any other state is loaded by a clock edge at
/// 0.3 ns and the data then set while CLK is high. A SET_B held low forces Q
/// high from the start.
pub fn quiet_state(flop: &Flop, pin: &str, state: &State, vdd: f64) -> QuietState {
    let (rise, fall) = edges(flop, pin, state);
    let state = &match (rise, fall) {
        (Edge::Measured, Edge::Measured) => *state,
        (Edge::Measured, _) => state.set(pin, false),
        _ => state.set(pin, true),
    };
    let level = |high: bool| if high { vdd } else { 0.0 };
    let reset_b = if state.reset_b { released(vdd) } else { Wave::new(0.0) };
    let (clk, selected, settled) = if !state.clk && !state.q {
        (Wave::new(0.0), None, 0.0)
    } else {
        let mut clk = Wave::new(0.0).edge(0.3e-9, SETUP_SLEW, vdd);
        if !state.clk {
            clk = clk.edge(1.0e-9, SETUP_SLEW, 0.0);
        }
        (clk, Some(if state.sce { "SCD" } else { "D" }), STATE_SETTLE)
    };
    let data = |name: &str| {
        let target = state.level(name);
        if selected == Some(name) {
            let mut wave = Wave::new(level(state.q));
            if target != state.q {
                wave = wave.edge(1.4e-9, SETUP_SLEW, level(target));
            }
            wave
        } else {
            Wave::new(level(target))
        }
    };
    let mut waves = vec![("CLK", "clk", clk), ("D", "d", data("D")), ("RESET_B", "reset_b", reset_b)];
    if flop.scan {
        waves.push(("SCD", "scd", data("SCD")));
        waves.push(("SCE", "sce", Wave::new(level(state.sce))));
    }
    if flop.preset {
        waves.push(("SET_B", "set_b", Wave::new(level(state.set_b))));
    }
    let position = waves.iter().position(|(name, _, _)| *name == pin).expect("an input of the flip-flop");
    let (_, _, pin_wave) = waves.remove(position);
    QuietState {
        when: when(flop, pin, state),
        pin_wave,
        others: waves.into_iter().map(|(_, node, wave)| (node.to_string(), wave)).collect(),
        outputs: vec![("q", state.q), ("q_n", !state.q)],
        settled,
        rise,
        fall,
    }
}

/// Pin capacitance and the energy of every input in every state.
pub fn pins(bench: &Bench, flop: &Flop, result: &mut CellResult) -> Result<()> {
    let vdd = bench.corner.vdd;
    for (name, pin, rests_high) in flop.pins() {
        let states = states(flop, name).iter().map(|state| quiet_state(flop, name, state, vdd)).collect();
        quiet_input(bench, result, &QuietInput { pin, name, rests_high, states }, &loads(bench.description.first_load()))?;
    }
    Ok(())
}

/// Static power of every state, from all sources, after the state is set.
pub fn leakage(bench: &Bench, flop: &Flop, result: &mut CellResult) -> Result<()> {
    let vdd = bench.corner.vdd;
    let set_levels: &[bool] = if flop.preset { &[true, false] } else { &[true] };
    let scan_levels: &[bool] = if flop.scan { &[false, true] } else { &[false] };
    let mut states = Vec::new();
    for reset_b in [false, true] {
        for &set_b in set_levels {
            for q in [false, true] {
                for clk in [false, true] {
                    for d in [false, true] {
                        for &sce in scan_levels {
                            for &scd in scan_levels {
                                let state = State { clk, d, reset_b, scd, sce, set_b, q };
                                if state.reachable(flop) {
                                    states.push(state);
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    let level = |on: bool| if on { vdd } else { 0.0 };
    let points: Vec<Point> = states
        .iter()
        .map(|state| {
            // load Q with a clock edge, then move the inputs to the state
            let mut clock = Wave::new(0.0).edge(0.5e-9, SETUP_SLEW, vdd);
            if !state.clk {
                clock = clock.edge(1.0e-9, SETUP_SLEW, 0.0);
            }
            let selected = if state.sce { "scd" } else { "d" };
            let data = |node: &str, target: bool| {
                let mut wave = Wave::new(level(if node == selected { state.q } else { target }));
                if node == selected && target != state.q {
                    wave = wave.edge(1.5e-9, SETUP_SLEW, level(target));
                }
                wave
            };
            let mut reset = released(vdd);
            if !state.reset_b {
                reset = reset.edge(2.0e-9, SETUP_SLEW, 0.0);
            }
            let mut waves = vec![("clk".to_string(), clock), ("d".to_string(), data("d", state.d)), ("reset_b".to_string(), reset)];
            if flop.scan {
                waves.push(("scd".to_string(), data("scd", state.scd)));
                waves.push(("sce".to_string(), Wave::new(level(state.sce))));
            }
            if flop.preset {
                let mut set = Wave::new(vdd);
                if !state.set_b {
                    set = set.edge(2.0e-9, SETUP_SLEW, 0.0);
                }
                waves.push(("set_b".to_string(), set));
            }
            let inputs: Vec<&str> = flop.pins().iter().map(|(_, node, _)| *node).collect();
            leakage_point(waves, &inputs, "q", loads(bench.description.first_load()))
        })
        .collect();
    let levels: Vec<Vec<(&str, bool)>> = states.iter().map(|state| flop.pins().iter().map(|(name, node, _)| (*node, state.level(name))).collect()).collect();
    let found = settled_leakage(bench, &points, &levels).with_context(|| format!("leakage state of {}", bench.cell))?;
    for (state, (value, power)) in states.iter().zip(found) {
        if (value["output_level"] > vdd / 2.0) != state.q {
            anyhow::bail!("leakage state of {}: Q did not reach {}", bench.cell, state.q as u8);
        }
        let mut named: Vec<(&str, bool)> = flop.pins().iter().map(|(name, _, _)| (*name, state.level(name))).collect();
        named.extend([("Q", state.q), ("Q_N", !state.q)]);
        result.leakage.push((state_when(&named), power));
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
            for load in crate::description::load_ends() {
                let times = ClearTimes::new(slew, load);
                let last = times.set + 0.2e-9;
                assert!(times.quiet.0 - last >= 1.0e-9, "{slew} {load}");
                assert!((times.at - ramp_time(slew) / 2.0 - times.quiet.1).abs() < 1e-15);
                assert!(times.quiet.0 - last >= 1.0e-9 + 30e3 * load, "{slew} {load}");
                assert!(times.tstop > times.at + ramp_time(slew) / 2.0 + energy_window(load) - 1e-15);
            }
        }
    }

    fn classes(pin: &str) -> Vec<(String, Edge, Edge)> {
        states(&Flop::PLAIN, pin)
            .iter()
            .map(|state| (when(&Flop::PLAIN, pin, state), edges(&Flop::PLAIN, pin, state).0, edges(&Flop::PLAIN, pin, state).1))
            .collect()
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
            let found = states(&Flop::PLAIN, pin);
            assert_eq!(found.len(), count, "{pin}");
            let whens: Vec<String> = found.iter().map(|state| when(&Flop::PLAIN, pin, state)).collect();
            for (index, text) in whens.iter().enumerate() {
                assert!(!whens[index + 1..].contains(text), "{pin} {text}");
            }
            assert!(found.iter().all(|state| !(state.q && !state.reset_b && pin != "RESET_B")));
        }
    }

    #[test]
    fn a_measured_fall_after_a_switching_rise_starts_with_the_clock_high() {
        let state = State::plain(false, false, true, true);
        let waves = quiet_state(&Flop::PLAIN, "CLK", &state, 1.08);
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
        let state = quiet_state(&Flop::PLAIN, "RESET_B", &states(&Flop::PLAIN, "RESET_B")[0], 1.08);
        assert_eq!(state.settled, 0.0);
        assert_eq!(state.pin_wave.points(), released(1.08).points());
    }

    #[test]
    fn a_stored_high_is_loaded_by_a_clock_edge_before_the_toggle() {
        let state = State::plain(false, false, true, true);
        let waves = quiet_state(&Flop::PLAIN, "D", &state, 1.08);
        assert_eq!(waves.settled, STATE_SETTLE);
        assert_eq!(waves.outputs, vec![("q", true), ("q_n", false)]);
        let clk = &waves.others.iter().find(|(node, _)| node == "clk").unwrap().1;
        assert_eq!(clk.level(), 0.0);
        assert!(clk.last_time() < STATE_SETTLE);
        assert_eq!(waves.pin_wave.level(), 0.0);
    }

    const SCAN: Flop = Flop { scan: true, preset: true, both: true };

    fn scan_state(clk: bool, d: bool, reset_b: bool, scd: bool, sce: bool, set_b: bool, q: bool) -> State {
        State { clk, d, reset_b, scd, sce, set_b, q }
    }

    // the preset wins: with both pins low Q is high, and releasing SET_B first lets the clear act
    #[test]
    fn clear_and_preset_follow_the_simulated_winner() {
        let both = scan_state(false, false, false, false, false, false, true);
        assert!(both.reachable(&SCAN));
        assert!(!scan_state(false, false, false, false, false, false, false).reachable(&SCAN));
        assert_eq!(both.after(&SCAN, "SET_B", true).q, false);
        assert_eq!(both.after(&SCAN, "RESET_B", true).q, true);
        // RESET_B moves nothing under SET_B low; SET_B falling under RESET_B low
        // sets Q, and Q low with both low cannot be
        assert_eq!(edges(&SCAN, "RESET_B", &scan_state(false, false, true, false, false, false, true)), (Measured, Measured));
        assert_eq!(edges(&SCAN, "SET_B", &scan_state(false, false, false, false, false, true, false)), (Impossible, Switching));
        let clear_wins = Flop { both: false, ..SCAN };
        assert_eq!(edges(&clear_wins, "SET_B", &scan_state(false, false, false, false, false, true, false)), (Measured, Measured));
    }

    #[test]
    fn the_clock_takes_scd_while_sce_is_high_and_d_otherwise() {
        let taking_scd = scan_state(false, false, true, true, true, true, false);
        assert_eq!(edges(&SCAN, "CLK", &taking_scd).0, Switching);
        let taking_d = scan_state(false, false, true, true, false, true, false);
        assert_eq!(edges(&SCAN, "CLK", &taking_d).0, Measured);
        // a select or data edge with the clock low moves no output
        assert_eq!(edges(&SCAN, "SCE", &taking_d), (Measured, Measured));
        assert_eq!(edges(&SCAN, "SCD", &taking_scd), (Measured, Measured));
    }

    #[test]
    fn scan_states_name_every_pin_in_netlist_order() {
        let state = scan_state(true, false, true, true, false, true, true);
        assert_eq!(when(&SCAN, "D", &state), "(CLK * RESET_B * SCD * !SCE * SET_B * Q * !Q_N)");
        assert_eq!(when(&SCAN, "SET_B", &state), "(CLK * !D * RESET_B * SCD * !SCE * Q * !Q_N)");
        for pin in ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"] {
            let found = states(&SCAN, pin);
            let whens: Vec<String> = found.iter().map(|s| when(&SCAN, pin, s)).collect();
            for (index, text) in whens.iter().enumerate() {
                assert!(!whens[index + 1..].contains(text), "{pin} {text}");
            }
            assert!(found.iter().all(|s| s.reachable(&SCAN) || s.set(pin, !s.level(pin)).reachable(&SCAN)));
        }
        // D: 2 levels of CLK, SCD and SCE, and Q free only with both asynchronous pins high
        assert_eq!(states(&SCAN, "D").len(), 8 * (2 + 1 + 1 + 1));
        // every first state toggles both ways, so it can give the pin capacitance
        for pin in ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"] {
            let first = states(&SCAN, pin)[0];
            assert_eq!(edges(&SCAN, pin, &first), (Measured, Measured), "{pin}");
        }
        assert!(states(&SCAN, "SET_B")[0].q);
    }

    // the clear's energy stands in the 16 states with SET_B high, the
    // preset's in all 32; each state takes the tables of the state that
    // passes the same level to the master latch
    #[test]
    fn every_state_of_an_asynchronous_arc_has_a_class() {
        assert_eq!(async_states(&SCAN, &[true]).len(), 16);
        assert_eq!(async_states(&SCAN, &[true, false]).len(), 32);
        assert_eq!(async_states(&Flop::PLAIN, &[true]).len(), 4);
        assert!(async_states(&Flop::PLAIN, &[true]).iter().all(|s| s.class() == *s));
        let scan = AsyncSide { clk: true, d: false, scd: true, sce: true, other: false };
        assert_eq!(scan.class(), AsyncSide { clk: true, d: true, scd: false, sce: false, other: false });
        let plain = AsyncSide { clk: false, d: true, scd: true, sce: false, other: true };
        assert_eq!(plain.class(), AsyncSide { d: true, scd: false, ..plain });
        let classes: std::collections::BTreeSet<String> = async_states(&SCAN, &[true, false]).iter().map(|s| preset_energy(&s.class())).collect();
        assert_eq!(classes.len(), 8);
        for name in &classes {
            energy_name(name);
        }
    }

    #[test]
    fn a_shared_energy_is_within_a_hundredth_or_the_floor() {
        // 1 % of 10 fJ, from above and below
        assert!(shared_energy_agrees(10.099e-15, 10e-15));
        assert!(!shared_energy_agrees(10.101e-15, 10e-15));
        assert!(shared_energy_agrees(9.901e-15, 10e-15));
        assert!(!shared_energy_agrees(9.899e-15, 10e-15));
        // below 5 fJ the floor of 0.05 fJ stands
        assert!(shared_energy_agrees(1.049e-15, 1e-15));
        assert!(!shared_energy_agrees(1.051e-15, 1e-15));
        assert!(!shared_energy_agrees(f64::NAN, 1e-15));
        assert!(!shared_energy_agrees(1e-15, f64::NAN));
    }

    #[test]
    fn a_winner_is_read_within_a_tenth_of_a_rail() {
        assert_eq!(var(0.9721, 1.08).unwrap(), 'H');
        assert!(var(0.9719, 1.08).is_err());
        assert_eq!(var(0.1079, 1.08).unwrap(), 'L');
        assert!(var(0.1081, 1.08).is_err());
        assert!(var(f64::NAN, 1.08).is_err());
    }

    #[test]
    fn a_preset_needs_its_simulated_winner() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/cells/sg13g2_sdfbbp_1.toml")).unwrap();
        let ports: Vec<String> = "Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS".split(' ').map(str::to_string).collect();
        let description = Description::parse("sg13g2_sdfbbp_1", &text, &ports).unwrap();
        assert_eq!(Flop::of(&description, Some(('H', 'L'))).unwrap(), SCAN);
        assert_eq!(Flop::of(&description, Some(('L', 'H'))).unwrap(), Flop { both: false, ..SCAN });
        assert!(Flop::of(&description, None).is_err());
        assert!(Flop::of(&description, Some(('H', 'H'))).is_err());
    }

    #[test]
    fn every_scan_start_loads_the_opposite_value_and_moves_the_pins() {
        for table in &SCAN_TABLES {
            let start = table.start();
            let name = format!("{} {} {} when {}", MUX_PINS[table.pin].0, table.setup, table.rise, table.when);
            assert_ne!(taken(start.before), start.output, "{name}");
            assert_eq!(start.cycle[table.pin], !table.rise, "{name}");
            if table.setup {
                assert_eq!(start.before[table.pin], start.cycle[table.pin], "{name}: a setup pin moves only at its edge");
            }
            let moved = (0..3).filter(|pin| start.before[*pin] != start.cycle[*pin]).count();
            assert!(moved >= 1, "{name}: no pin moves before the measured cycle");
        }
    }

    #[test]
    fn every_held_start_moves_only_a_hold_pin_and_loads_the_opposite_value() {
        for table in &SCAN_TABLES {
            let (held, moved) = (table.held(), table.start());
            let name = format!("{} {} {} when {}", MUX_PINS[table.pin].0, table.setup, table.rise, table.when);
            assert_ne!(taken(held.before), held.output, "{name}");
            assert_eq!((held.cycle, held.output), (moved.cycle, moved.output), "{name}");
            assert_ne!(held, moved, "{name}: the two starts are the same");
            for pin in 0..3 {
                let moves = held.before[pin] != held.cycle[pin];
                assert_eq!(moves, pin == table.pin && !table.setup, "{name}: pin {pin}");
            }
        }
    }

    // the scan sequence: SCE high at the preclock takes SCD and falls at 2 ns
    #[test]
    fn the_held_start_of_the_sce_hold_rise_is_the_scan_sequence() {
        let table = SCAN_TABLES.iter().find(|t| t.pin == 2 && !t.setup && t.rise && t.when == "(!D * SCD)").unwrap();
        assert_eq!(table.held(), ScanStart { before: [false, true, true], cycle: [false, true, false], output: false });
        let sources = table.sources(&table.held(), 1.2);
        assert_eq!(sources[..2], ["vd d 0 0e0".to_string(), "vscd scd 0 1.2e0".to_string()]);
        assert_eq!(sources[2], "vsce sce 0 pwl(0 1.2e0 2n 1.2e0 2.05n 0e0 '6n+offset-slew_c/1.2' 0e0 '6n+offset+slew_c/1.2' 1.2e0)");
    }

    #[test]
    fn the_scd_hold_moves_scd_and_d_with_sce_high() {
        let table = SCAN_TABLES.iter().find(|t| t.pin == 1 && !t.setup && !t.rise).unwrap();
        let start = table.start();
        assert_eq!(start, ScanStart { before: [true, false, true], cycle: [false, true, true], output: true });
        let sources = table.sources(&start, 1.2);
        assert_eq!(sources[1], "vscd scd 0 pwl(0 0e0 2n 0e0 2.05n 1.2e0 '6n+offset-slew_c/1.2' 1.2e0 '6n+offset+slew_c/1.2' 0e0)");
        assert_eq!(sources[2], "vsce sce 0 1.2e0");
    }
}
