use super::Kind;
use crate::checks::power::when::Expr;
use crate::corner::Corner;
use crate::deck::{num, render};
use crate::kit::{read_cell_list, Kit};
use crate::liberty::{self, Group};
use crate::parse::Log;
use crate::pool::{Job, Pool, PoolConfig};
use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Write;
use std::path::Path;
use std::time::Duration;

/// Distance of the two trials from the written limit.
pub const TRIAL_OFFSET: f64 = 1e-12;
/// Push-out of the delay over the relaxed run that still meets the definition.
pub const PUSH_OUT: f64 = 0.05;
/// Share of the supply below which an output counts as off.
pub const OFF: f64 = 0.1;
/// Share of the supply that a passed clock pulse must reach.
pub const FULL: f64 = 0.9;
/// Load on every output, the smallest load of the kit's index.
pub const LOAD: f64 = 1e-15;
/// Largest time step, the same cap as the characteriser's constraint runs. On
/// the flattest push-out curves (0.045 % a ps on D hold rise of dfrbp_1) the
/// time grid alone moves the crossing by more than 1 ps, so a finer cap here
/// would judge ngspice's time steps and not the written limit.
pub const TIME_STEP: f64 = 50e-12;

/// The stored state is set before this time, and every measure starts here.
const WATCH: f64 = 2.5e-9;
const CLOCK_AT: f64 = 6e-9;
const PULSE_AT: f64 = 3e-9;
/// Edges that only set up a state.
const SETTING_SLEW: f64 = 0.03e-9;

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// A level the output must hold, as a share of the supply.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Level {
    EndAbove(f64),
    EndBelow(f64),
    PeakAbove(f64),
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Rule {
    /// the delay from the related edge to the output edge stays within 5 % of
    /// the relaxed run's, and the output holds its levels
    PushOut { from: &'static str, from_edge: Edge, output: &'static str, output_edge: Edge, after: f64, levels: &'static [Level], relaxed: f64 },
    /// the output stays below 10 % of the supply
    StayOff { output: &'static str },
    /// the output stays above 90 % of the supply
    StayOn { output: &'static str },
}

/// Slews and offset of one run, in s, and the supply in V.
#[derive(Clone, Copy, Debug)]
pub struct Drive {
    pub vdd: f64,
    pub constrained: f64,
    pub related: f64,
    pub offset: f64,
}

pub type Stimulus = fn(&Drive) -> Result<Vec<(&'static str, Pwl)>>;

/// One constraint table and how its limit is judged.
#[derive(Clone, Copy, Debug)]
pub struct Definition {
    pub pin: &'static str,
    pub related: &'static str,
    pub timing_type: &'static str,
    pub table: &'static str,
    /// the mode of a table that shares pin, related pin and timing type with another
    pub when: Option<&'static str>,
    pub two_axes: bool,
    pub rule: Rule,
    pub stimulus: Stimulus,
    /// a second start of a table whose limit depends on how the circuit
    /// reached the measured cycle; the written limit must hold from both, and
    /// must be missed 1 ps below it from one of them
    pub also: Option<Stimulus>,
}

/// Input and output pins of a cell as the kit netlist names them, and the
/// length of its runs.
pub struct CellPins {
    pub inputs: &'static [&'static str],
    pub outputs: &'static [&'static str],
    pub tstop: f64,
}

/// Piecewise-linear wave of straight edges placed by their 50 % crossings.
#[derive(Clone, Debug, PartialEq)]
pub struct Pwl {
    points: Vec<(f64, f64)>,
}

impl Pwl {
    pub fn level(value: f64) -> Pwl {
        Pwl { points: vec![(0.0, value)] }
    }

    fn last(&self) -> (f64, f64) {
        *self.points.last().unwrap_or(&(0.0, 0.0))
    }

    fn push(&mut self, time: f64, value: f64) -> Result<()> {
        let (last, _) = self.last();
        if !(time > last) || !time.is_finite() {
            bail!("a wave point at {time:e} s does not follow {last:e} s");
        }
        self.points.push((time, value));
        Ok(())
    }

    /// An edge to `to` with a 20 % to 80 % time of `slew`, crossing 50 % at `at`.
    pub fn edge(mut self, at: f64, slew: f64, to: f64) -> Result<Pwl> {
        let ramp = slew / 0.6;
        let (_, from) = self.last();
        self.push(at - ramp / 2.0, from)?;
        self.push(at + ramp / 2.0, to)?;
        Ok(self)
    }

    /// A pulse to `to` and back, crossing 50 % at `start` and `start + width`.
    /// A pulse narrower than its ramp is a triangle with the same slopes.
    pub fn pulse(mut self, start: f64, width: f64, slew: f64, to: f64) -> Result<Pwl> {
        if !(width > 0.0) {
            bail!("a pulse needs a positive width, not {width:e} s");
        }
        let ramp = slew / 0.6;
        let (_, rest) = self.last();
        self.push(start - ramp / 2.0, rest)?;
        if width > ramp {
            self.push(start + ramp / 2.0, to)?;
            self.push(start + width - ramp / 2.0, to)?;
        } else {
            let peak = rest + (to - rest) * (0.5 + width / (2.0 * ramp));
            self.push(start + width / 2.0, peak)?;
        }
        self.push(start + width + ramp / 2.0, rest)?;
        Ok(self)
    }

    pub fn points(&self) -> &[(f64, f64)] {
        &self.points
    }
}

fn clock_edge(drive: &Drive) -> Result<Pwl> {
    Pwl::level(0.0).edge(CLOCK_AT, drive.related, drive.vdd)
}

/// A clock pulse that loads D before the clock edge under test.
fn clock_after_load(drive: &Drive) -> Result<Pwl> {
    Pwl::level(0.0).edge(0.525e-9, SETTING_SLEW, drive.vdd)?.edge(1.525e-9, SETTING_SLEW, 0.0)?.edge(CLOCK_AT, drive.related, drive.vdd)
}

/// RESET_B low for the first 0.1 ns clears Q.
fn reset_first(drive: &Drive) -> Result<Pwl> {
    Pwl::level(0.0).edge(0.11e-9, 0.012e-9, drive.vdd)
}

fn high(drive: &Drive) -> Pwl {
    Pwl::level(drive.vdd)
}

fn low() -> Pwl {
    Pwl::level(0.0)
}

fn level(drive: &Drive, on: bool) -> Pwl {
    Pwl::level(if on { drive.vdd } else { 0.0 })
}

const Q_HIGH: &[Level] = &[Level::EndAbove(0.5)];
const Q_LOW: &[Level] = &[Level::EndBelow(0.5)];
const GCLK_ON: &[Level] = &[Level::EndAbove(FULL)];
const GCLK_PULSE: &[Level] = &[Level::PeakAbove(FULL), Level::EndBelow(OFF)];

const fn clock_to(output: &'static str, output_edge: Edge, levels: &'static [Level]) -> Rule {
    Rule::PushOut { from: "clk", from_edge: Edge::Rise, output, output_edge, after: WATCH, levels, relaxed: 3e-9 }
}

/// The D to Q delay of the latch, from the D edge `offset` before GATE falls.
const fn data_to(output_edge: Edge, levels: &'static [Level]) -> Rule {
    Rule::PushOut { from: "d", from_edge: output_edge, output: "q", output_edge, after: 0.5e-9, levels, relaxed: 3e-9 }
}

const fn pulse_rule(from: &'static str, from_edge: Edge, output: &'static str, output_edge: Edge, after: f64, levels: &'static [Level]) -> Rule {
    Rule::PushOut { from, from_edge, output, output_edge, after, levels, relaxed: 4.5e-9 }
}

pub fn cell_pins(cell: &str) -> Result<CellPins> {
    match cell {
        "sg13g2_dfrbp_1" | "sg13g2_dfrbp_2" => Ok(CellPins { inputs: &["clk", "d", "reset_b"], outputs: &["q", "q_n"], tstop: 12e-9 }),
        "sg13g2_sdfbbp_1" => Ok(CellPins { inputs: &["clk", "d", "reset_b", "scd", "sce", "set_b"], outputs: &["q", "q_n"], tstop: 12e-9 }),
        "sg13g2_lgcp_1" => Ok(CellPins { inputs: &["clk", "gate"], outputs: &["gclk"], tstop: 10e-9 }),
        "sg13g2_dlhq_1" => Ok(CellPins { inputs: &["d", "gate"], outputs: &["q"], tstop: 12e-9 }),
        "sg13g2_slgcp_1" => Ok(CellPins { inputs: &["clk", "gate", "sce"], outputs: &["gclk"], tstop: 10e-9 }),
        other => bail!("the constraint check has no definitions for {other}"),
    }
}

fn two(pin: &'static str, timing_type: &'static str, table: &'static str, rule: Rule, stimulus: Stimulus) -> Definition {
    Definition { pin, related: "CLK", timing_type, table, when: None, two_axes: true, rule, stimulus, also: None }
}

fn on_gate(timing_type: &'static str, table: &'static str, rule: Rule, stimulus: Stimulus) -> Definition {
    Definition { pin: "D", related: "GATE", timing_type, table, when: None, two_axes: true, rule, stimulus, also: None }
}

/// The enable of a clock-gate hold: at the level opposite to the measured
/// edge's until 2 ns, then at its own, moving `offset` after the clock edge.
/// Held from time zero, a node of the NAND stack keeps its DC point.
fn gate_hold(drive: &Drive, rise: bool) -> Result<Pwl> {
    let (before, level) = if rise { (drive.vdd, 0.0) } else { (0.0, drive.vdd) };
    Pwl::level(before).edge(2.025e-9, SETTING_SLEW, level)?.edge(CLOCK_AT + drive.offset, drive.constrained, drive.vdd - level)
}

/// GATE high from the start, so the latch is open and Q follows D, and
/// closing at the related edge.
fn gate_closing(drive: &Drive) -> Result<Pwl> {
    high(drive).edge(CLOCK_AT, drive.related, 0.0)
}

/// The latch's pulse lies later than the other cells', so that its slowest
/// ramp starts after the latch has been loaded with 0 and D has risen.
const LATCH_PULSE_AT: f64 = 5e-9;

fn pulse(pin: &'static str, table: &'static str, rule: Rule, stimulus: Stimulus) -> Definition {
    Definition { pin, related: pin, timing_type: "min_pulse_width", table, when: None, two_axes: false, rule, stimulus, also: None }
}

fn during(when: &'static str, definition: Definition) -> Definition {
    Definition { when: Some(when), ..definition }
}

/// The definition with its pins also held from time zero by `held`.
fn or_held(held: Stimulus, definition: Definition) -> Definition {
    Definition { also: Some(held), ..definition }
}

type Waves = Result<Vec<(&'static str, Pwl)>>;

/// The data rises before the clock edge and Q must take it.
fn setup_rise(data: &'static str, d: &Drive) -> Waves {
    Ok(vec![("clk", clock_edge(d)?), (data, Pwl::level(0.0).edge(CLOCK_AT - d.offset, d.constrained, d.vdd)?), ("reset_b", reset_first(d)?)])
}

fn setup_fall(data: &'static str, d: &Drive) -> Waves {
    Ok(vec![("clk", clock_after_load(d)?), (data, high(d).edge(CLOCK_AT - d.offset, d.constrained, 0.0)?), ("reset_b", high(d))])
}

/// The data changes after the clock edge and Q must keep the value before it.
fn hold_rise(data: &'static str, d: &Drive) -> Waves {
    let wave = high(d).edge(2.025e-9, SETTING_SLEW, 0.0)?.edge(CLOCK_AT + d.offset, d.constrained, d.vdd)?;
    Ok(vec![("clk", clock_after_load(d)?), (data, wave), ("reset_b", high(d))])
}

fn hold_fall(data: &'static str, d: &Drive) -> Waves {
    Ok(vec![("clk", clock_edge(d)?), (data, high(d).edge(CLOCK_AT + d.offset, d.constrained, 0.0)?), ("reset_b", reset_first(d)?)])
}

/// RESET_B released before the clock edge, which must load D = 1.
fn recovery(d: &Drive) -> Waves {
    Ok(vec![("clk", clock_edge(d)?), ("d", high(d)), ("reset_b", Pwl::level(0.0).edge(CLOCK_AT - d.offset, d.constrained, d.vdd)?)])
}

/// RESET_B released after the clock edge, Q must stay cleared.
fn removal(d: &Drive) -> Waves {
    Ok(vec![("clk", clock_edge(d)?), ("d", high(d)), ("reset_b", Pwl::level(0.0).edge(CLOCK_AT + d.offset, d.constrained, d.vdd)?)])
}

fn clock_high_pulse(d: &Drive) -> Waves {
    Ok(vec![("clk", Pwl::level(0.0).pulse(PULSE_AT, d.offset, d.constrained, d.vdd)?), ("d", high(d)), ("reset_b", reset_first(d)?)])
}

/// The clock rests high and the low pulse lets the master take D.
fn clock_low_pulse(d: &Drive) -> Waves {
    Ok(vec![("clk", high(d).pulse(PULSE_AT, d.offset, d.constrained, 0.0)?), ("d", high(d)), ("reset_b", reset_first(d)?)])
}

fn reset_pulse(d: &Drive) -> Waves {
    let clock = Pwl::level(0.0).edge(0.525e-9, SETTING_SLEW, d.vdd)?.edge(1.525e-9, SETTING_SLEW, 0.0)?;
    Ok(vec![("clk", clock), ("d", high(d)), ("reset_b", high(d).pulse(PULSE_AT, d.offset, d.constrained, 0.0)?)])
}

/// The inputs of the scan flip-flop that a stimulus leaves alone: SCE at
/// `sce`, the data input it does not name low and SET_B released.
fn scan(d: &Drive, sce: bool, mut waves: Vec<(&'static str, Pwl)>) -> Waves {
    for (pin, wave) in [("sce", level(d, sce)), ("d", low()), ("scd", low()), ("set_b", high(d))] {
        if !waves.iter().any(|(name, _)| *name == pin) {
            waves.push((pin, wave));
        }
    }
    Ok(waves)
}

/// D, SCD and SCE of a scan stimulus that holds them at a level start at the
/// other level and move at 2 ns, because held from time zero a floating node
/// behind the multiplexer starts in a state that a moved pin never leaves.
fn settle(d: &Drive, mut waves: Vec<(&'static str, Pwl)>) -> Waves {
    for pin in ["d", "scd", "sce"] {
        let index = waves.iter().position(|(name, _)| *name == pin).ok_or_else(|| anyhow!("the stimulus leaves {pin} unset"))?;
        let (_, wave) = waves.remove(index);
        let [(_, level)] = wave.points() else { bail!("{pin} is not held at a level") };
        waves.push((pin, Pwl::level(d.vdd - level).edge(2.025e-9, SETTING_SLEW, *level)?));
    }
    Ok(waves)
}

/// A scan data stimulus that starts as a circuit does: a preclock loads Q
/// from D, SCD and SCE at `before`, the pins that differ from `cycle` move to
/// it at 2 ns, and the constrained pin, by its index, takes its edge at the
/// time given. The pins never start at their DC operating point, which a
/// node of the scan multiplexer keeps for over 10 ns at -40 C.
fn moved(d: &Drive, before: [bool; 3], cycle: [bool; 3], constrained: (usize, f64)) -> Waves {
    let volts = |high: bool| if high { d.vdd } else { 0.0 };
    let mut waves = vec![("clk", clock_after_load(d)?), ("reset_b", high(d)), ("set_b", high(d))];
    for (pin, name) in ["d", "scd", "sce"].into_iter().enumerate() {
        let mut wave = level(d, before[pin]);
        if before[pin] != cycle[pin] {
            wave = wave.edge(2.025e-9, SETTING_SLEW, volts(cycle[pin]))?;
        }
        if pin == constrained.0 {
            wave = wave.edge(constrained.1, d.constrained, volts(!cycle[pin]))?;
        }
        waves.push((name, wave));
    }
    Ok(waves)
}

/// SET_B low from the start holds Q set and rises at `at` around the clock
/// edge, D, SCD and SCE low.
fn set_release(d: &Drive, at: f64) -> Waves {
    let set = Pwl::level(0.0).edge(at, d.constrained, d.vdd)?;
    scan(d, false, vec![("clk", clock_edge(d)?), ("d", low()), ("reset_b", high(d)), ("set_b", set)])
}

/// SET_B and RESET_B both low from the start hold Q set; RESET_B rises at the
/// related edge, SET_B at `at`.
fn race(d: &Drive, at: f64) -> Waves {
    let reset = Pwl::level(0.0).edge(CLOCK_AT, d.related, d.vdd)?;
    let set = Pwl::level(0.0).edge(at, d.constrained, d.vdd)?;
    Ok(vec![("clk", low()), ("d", low()), ("reset_b", reset), ("scd", low()), ("sce", low()), ("set_b", set)])
}

fn flip_flop(scan_pins: bool) -> Vec<Definition> {
    let d_tables: [Stimulus; 4] = if scan_pins {
        [
            |d| moved(d, [false, true, false], [false, false, false], (0, CLOCK_AT - d.offset)),
            |d| moved(d, [true, true, true], [true, false, false], (0, CLOCK_AT - d.offset)),
            |d| moved(d, [true, true, true], [false, false, false], (0, CLOCK_AT + d.offset)),
            |d| moved(d, [false, true, false], [true, false, false], (0, CLOCK_AT + d.offset)),
        ]
    } else {
        [|d| setup_rise("d", d), |d| setup_fall("d", d), |d| hold_rise("d", d), |d| hold_fall("d", d)]
    };
    let others: [Stimulus; 5] = if scan_pins {
        [
            |d| settle(d, scan(d, false, recovery(d)?)?),
            |d| settle(d, scan(d, false, removal(d)?)?),
            |d| scan(d, false, clock_high_pulse(d)?),
            |d| scan(d, false, clock_low_pulse(d)?),
            |d| scan(d, false, reset_pulse(d)?),
        ]
    } else {
        [recovery, removal, clock_high_pulse, clock_low_pulse, reset_pulse]
    };
    // the scan flip-flop's tables also start with the pins held from time
    // zero, but for a hold's pin, which the preclock takes at its other level
    let d_held: [Stimulus; 4] = [
        |d| moved(d, [false, false, false], [false, false, false], (0, CLOCK_AT - d.offset)),
        |d| moved(d, [true, false, false], [true, false, false], (0, CLOCK_AT - d.offset)),
        |d| moved(d, [true, false, false], [false, false, false], (0, CLOCK_AT + d.offset)),
        |d| moved(d, [false, false, false], [true, false, false], (0, CLOCK_AT + d.offset)),
    ];
    let others_held: [Stimulus; 2] = [|d| scan(d, false, recovery(d)?), |d| scan(d, false, removal(d)?)];
    let mode = |definition: Definition| if scan_pins { during("!SCE", definition) } else { definition };
    let held = |index: usize, definition: Definition| if scan_pins { or_held(d_held[index], definition) } else { definition };
    let asynchronous = |index: usize, definition: Definition| if scan_pins { or_held(others_held[index], definition) } else { definition };
    vec![
        held(0, mode(two("D", "setup_rising", "rise_constraint", clock_to("q", Edge::Rise, Q_HIGH), d_tables[0]))),
        held(1, mode(two("D", "setup_rising", "fall_constraint", clock_to("q", Edge::Fall, Q_LOW), d_tables[1]))),
        held(2, mode(two("D", "hold_rising", "rise_constraint", clock_to("q", Edge::Fall, Q_LOW), d_tables[2]))),
        held(3, mode(two("D", "hold_rising", "fall_constraint", clock_to("q", Edge::Rise, Q_HIGH), d_tables[3]))),
        asynchronous(0, two("RESET_B", "recovery_rising", "rise_constraint", clock_to("q", Edge::Rise, Q_HIGH), others[0])),
        asynchronous(1, two("RESET_B", "removal_rising", "rise_constraint", Rule::StayOff { output: "q" }, others[1])),
        pulse("CLK", "rise_constraint", pulse_rule("clk", Edge::Rise, "q", Edge::Rise, WATCH, Q_HIGH), others[2]),
        pulse("CLK", "fall_constraint", pulse_rule("clk", Edge::Rise, "q", Edge::Rise, PULSE_AT, Q_HIGH), others[3]),
        pulse("RESET_B", "fall_constraint", pulse_rule("reset_b", Edge::Fall, "q", Edge::Fall, WATCH, Q_LOW), others[4]),
    ]
}

fn scan_flip_flop() -> Vec<Definition> {
    let mut list = flip_flop(true);
    list.extend([
        // SCD is taken while SCE is high, with D low
        or_held(|d| moved(d, [false, false, true], [false, false, true], (1, CLOCK_AT - d.offset)), during("SCE", two("SCD", "setup_rising", "rise_constraint", clock_to("q", Edge::Rise, Q_HIGH), |d| moved(d, [true, false, true], [false, false, true], (1, CLOCK_AT - d.offset))))),
        or_held(|d| moved(d, [false, true, true], [false, true, true], (1, CLOCK_AT - d.offset)), during("SCE", two("SCD", "setup_rising", "fall_constraint", clock_to("q", Edge::Fall, Q_LOW), |d| moved(d, [true, true, false], [false, true, true], (1, CLOCK_AT - d.offset))))),
        or_held(|d| moved(d, [false, true, true], [false, false, true], (1, CLOCK_AT + d.offset)), during("SCE", two("SCD", "hold_rising", "rise_constraint", clock_to("q", Edge::Fall, Q_LOW), |d| moved(d, [true, true, false], [false, false, true], (1, CLOCK_AT + d.offset))))),
        or_held(|d| moved(d, [false, false, true], [false, true, true], (1, CLOCK_AT + d.offset)), during("SCE", two("SCD", "hold_rising", "fall_constraint", clock_to("q", Edge::Rise, Q_HIGH), |d| moved(d, [true, false, true], [false, true, true], (1, CLOCK_AT + d.offset))))),
        // D = 0 and SCD = 1: SCE high at the edge takes the 1
        or_held(|d| moved(d, [false, true, false], [false, true, false], (2, CLOCK_AT - d.offset)), during("(!D * SCD)", two("SCE", "setup_rising", "rise_constraint", clock_to("q", Edge::Rise, Q_HIGH), |d| moved(d, [false, false, false], [false, true, false], (2, CLOCK_AT - d.offset))))),
        or_held(|d| moved(d, [false, true, true], [false, true, true], (2, CLOCK_AT - d.offset)), during("(!D * SCD)", two("SCE", "setup_rising", "fall_constraint", clock_to("q", Edge::Fall, Q_LOW), |d| moved(d, [true, true, true], [false, true, true], (2, CLOCK_AT - d.offset))))),
        // the held start of a hold of SCE rising is the scan sequence: SCE high
        // at the preclock takes SCD, and falls at 2 ns for the capture cycle
        or_held(|d| moved(d, [false, true, true], [false, true, false], (2, CLOCK_AT + d.offset)), during("(!D * SCD)", two("SCE", "hold_rising", "rise_constraint", clock_to("q", Edge::Fall, Q_LOW), |d| moved(d, [true, false, false], [false, true, false], (2, CLOCK_AT + d.offset))))),
        or_held(|d| moved(d, [false, true, false], [false, true, true], (2, CLOCK_AT + d.offset)), during("(!D * SCD)", two("SCE", "hold_rising", "fall_constraint", clock_to("q", Edge::Rise, Q_HIGH), |d| moved(d, [true, false, true], [false, true, true], (2, CLOCK_AT + d.offset))))),
        // D = 1 and SCD = 0, the same from the other side
        or_held(|d| moved(d, [true, false, false], [true, false, false], (2, CLOCK_AT - d.offset)), during("(D * !SCD)", two("SCE", "setup_rising", "rise_constraint", clock_to("q", Edge::Fall, Q_LOW), |d| moved(d, [true, true, false], [true, false, false], (2, CLOCK_AT - d.offset))))),
        or_held(|d| moved(d, [true, false, true], [true, false, true], (2, CLOCK_AT - d.offset)), during("(D * !SCD)", two("SCE", "setup_rising", "fall_constraint", clock_to("q", Edge::Rise, Q_HIGH), |d| moved(d, [false, false, true], [true, false, true], (2, CLOCK_AT - d.offset))))),
        or_held(|d| moved(d, [true, false, true], [true, false, false], (2, CLOCK_AT + d.offset)), during("(D * !SCD)", two("SCE", "hold_rising", "rise_constraint", clock_to("q", Edge::Rise, Q_HIGH), |d| moved(d, [false, true, false], [true, false, false], (2, CLOCK_AT + d.offset))))),
        or_held(|d| moved(d, [true, false, false], [true, false, true], (2, CLOCK_AT + d.offset)), during("(D * !SCD)", two("SCE", "hold_rising", "fall_constraint", clock_to("q", Edge::Fall, Q_LOW), |d| moved(d, [false, true, true], [true, false, true], (2, CLOCK_AT + d.offset))))),
        // SET_B released before the clock edge, which must load D = 0
        or_held(|d| set_release(d, CLOCK_AT - d.offset), two("SET_B", "recovery_rising", "rise_constraint", clock_to("q", Edge::Fall, Q_LOW), |d| settle(d, set_release(d, CLOCK_AT - d.offset)?))),
        // SET_B released after the clock edge, Q must stay set
        or_held(|d| set_release(d, CLOCK_AT + d.offset), two("SET_B", "removal_rising", "rise_constraint", Rule::StayOn { output: "q" }, |d| settle(d, set_release(d, CLOCK_AT + d.offset)?))),
        // SET_B released first lets the clear take Q low, judged on the SET_B to Q delay
        Definition {
            pin: "SET_B",
            related: "RESET_B",
            timing_type: "non_seq_setup_rising",
            table: "rise_constraint",
            when: None,
            two_axes: true,
            rule: Rule::PushOut { from: "set_b", from_edge: Edge::Rise, output: "q", output_edge: Edge::Fall, after: WATCH, levels: Q_LOW, relaxed: 3e-9 },
            stimulus: |d| settle(d, race(d, CLOCK_AT - d.offset)?),
            also: Some(|d| race(d, CLOCK_AT - d.offset)),
        },
        // SET_B released after RESET_B rises, Q must stay set
        Definition {
            pin: "SET_B",
            related: "RESET_B",
            timing_type: "non_seq_hold_rising",
            table: "rise_constraint",
            when: None,
            two_axes: true,
            rule: Rule::StayOn { output: "q" },
            stimulus: |d| settle(d, race(d, CLOCK_AT + d.offset)?),
            also: Some(|d| race(d, CLOCK_AT + d.offset)),
        },
        // a low pulse on SET_B must set Q for good
        pulse("SET_B", "fall_constraint", pulse_rule("set_b", Edge::Fall, "q", Edge::Rise, WATCH, Q_HIGH), |d| {
            scan(d, false, vec![("clk", low()), ("d", low()), ("reset_b", reset_first(d)?), ("set_b", high(d).pulse(PULSE_AT, d.offset, d.constrained, 0.0)?)])
        }),
    ]);
    list
}

pub fn definitions(cell: &str) -> Result<Vec<Definition>> {
    match cell {
        "sg13g2_dfrbp_1" | "sg13g2_dfrbp_2" => Ok(flip_flop(false)),
        "sg13g2_sdfbbp_1" => Ok(scan_flip_flop()),
        "sg13g2_lgcp_1" => Ok(vec![
            // GATE rises before the clock edge, GCLK must pass it whole and in time
            two("GATE", "setup_rising", "rise_constraint", clock_to("gclk", Edge::Rise, GCLK_ON), |d| {
                Ok(vec![("clk", clock_edge(d)?), ("gate", Pwl::level(0.0).edge(CLOCK_AT - d.offset, d.constrained, d.vdd)?)])
            }),
            // GATE falls before the clock edge, GCLK must stay off with no runt
            two("GATE", "setup_rising", "fall_constraint", Rule::StayOff { output: "gclk" }, |d| {
                Ok(vec![("clk", clock_edge(d)?), ("gate", high(d).edge(CLOCK_AT - d.offset, d.constrained, 0.0)?)])
            }),
            // a hold starts from a clock pulse whose GCLK is the opposite of the
            // measured one, GATE taking its level at 2 ns; and GATE held from
            // time zero with one clock edge
            or_held(
                |d| Ok(vec![("clk", clock_edge(d)?), ("gate", Pwl::level(0.0).edge(CLOCK_AT + d.offset, d.constrained, d.vdd)?)]),
                two("GATE", "hold_rising", "rise_constraint", Rule::StayOff { output: "gclk" }, |d| Ok(vec![("clk", clock_after_load(d)?), ("gate", gate_hold(d, true)?)])),
            ),
            or_held(
                |d| Ok(vec![("clk", clock_edge(d)?), ("gate", high(d).edge(CLOCK_AT + d.offset, d.constrained, 0.0)?)]),
                two("GATE", "hold_rising", "fall_constraint", clock_to("gclk", Edge::Rise, GCLK_ON), |d| Ok(vec![("clk", clock_after_load(d)?), ("gate", gate_hold(d, false)?)])),
            ),
            // a high pulse must come out as a full-swing GCLK pulse
            pulse("CLK", "rise_constraint", pulse_rule("clk", Edge::Rise, "gclk", Edge::Rise, WATCH, GCLK_PULSE), |d| {
                Ok(vec![("clk", Pwl::level(0.0).pulse(PULSE_AT, d.offset, d.constrained, d.vdd)?), ("gate", high(d))])
            }),
            // GATE rises while CLK is high, and the low pulse must let the latch take it
            pulse("CLK", "fall_constraint", pulse_rule("clk", Edge::Rise, "gclk", Edge::Rise, PULSE_AT, GCLK_ON), |d| {
                let clock = Pwl::level(0.0).edge(0.525e-9, SETTING_SLEW, d.vdd)?.pulse(PULSE_AT, d.offset, d.constrained, 0.0)?;
                Ok(vec![("clk", clock), ("gate", Pwl::level(0.0).edge(1.525e-9, SETTING_SLEW, d.vdd)?)])
            }),
        ]),
        "sg13g2_dlhq_1" => Ok(vec![
            // D changes before GATE falls and Q must take it in time
            on_gate("setup_falling", "rise_constraint", data_to(Edge::Rise, Q_HIGH), |d| {
                Ok(vec![("gate", gate_closing(d)?), ("d", Pwl::level(0.0).edge(CLOCK_AT - d.offset, d.constrained, d.vdd)?)])
            }),
            on_gate("setup_falling", "fall_constraint", data_to(Edge::Fall, Q_LOW), |d| {
                Ok(vec![("gate", gate_closing(d)?), ("d", high(d).edge(CLOCK_AT - d.offset, d.constrained, 0.0)?)])
            }),
            // D changes after GATE falls and Q must keep its level; D takes its
            // level at 1 ns through the open latch, or holds it from time zero
            or_held(
                |d| Ok(vec![("gate", gate_closing(d)?), ("d", Pwl::level(0.0).edge(CLOCK_AT + d.offset, d.constrained, d.vdd)?)]),
                on_gate("hold_falling", "rise_constraint", Rule::StayOff { output: "q" }, |d| {
                    Ok(vec![("gate", gate_closing(d)?), ("d", high(d).edge(1.025e-9, SETTING_SLEW, 0.0)?.edge(CLOCK_AT + d.offset, d.constrained, d.vdd)?)])
                }),
            ),
            or_held(
                |d| Ok(vec![("gate", gate_closing(d)?), ("d", high(d).edge(CLOCK_AT + d.offset, d.constrained, 0.0)?)]),
                on_gate("hold_falling", "fall_constraint", Rule::StayOn { output: "q" }, |d| {
                    Ok(vec![("gate", gate_closing(d)?), ("d", low().edge(1.025e-9, SETTING_SLEW, d.vdd)?.edge(CLOCK_AT + d.offset, d.constrained, 0.0)?)])
                }),
            ),
            // the latch closes on Q = 0, D rises, and a high pulse must load it
            pulse("GATE", "rise_constraint", pulse_rule("gate", Edge::Rise, "q", Edge::Rise, WATCH, Q_HIGH), |d| {
                let gate = high(d).edge(0.525e-9, SETTING_SLEW, 0.0)?.pulse(LATCH_PULSE_AT, d.offset, d.constrained, d.vdd)?;
                Ok(vec![("gate", gate), ("d", Pwl::level(0.0).edge(1.025e-9, SETTING_SLEW, d.vdd)?)])
            }),
        ]),
        "sg13g2_slgcp_1" => Ok(vec![
            // GATE with SCE low, as on the gate without a test pin
            two("GATE", "setup_rising", "rise_constraint", clock_to("gclk", Edge::Rise, GCLK_ON), |d| {
                Ok(vec![("clk", clock_edge(d)?), ("gate", Pwl::level(0.0).edge(CLOCK_AT - d.offset, d.constrained, d.vdd)?), ("sce", low())])
            }),
            two("GATE", "setup_rising", "fall_constraint", Rule::StayOff { output: "gclk" }, |d| {
                Ok(vec![("clk", clock_edge(d)?), ("gate", high(d).edge(CLOCK_AT - d.offset, d.constrained, 0.0)?), ("sce", low())])
            }),
            or_held(
                |d| Ok(vec![("clk", clock_edge(d)?), ("gate", Pwl::level(0.0).edge(CLOCK_AT + d.offset, d.constrained, d.vdd)?), ("sce", low())]),
                two("GATE", "hold_rising", "rise_constraint", Rule::StayOff { output: "gclk" }, |d| {
                    Ok(vec![("clk", clock_after_load(d)?), ("gate", gate_hold(d, true)?), ("sce", high(d).edge(2.025e-9, SETTING_SLEW, 0.0)?)])
                }),
            ),
            or_held(
                |d| Ok(vec![("clk", clock_edge(d)?), ("gate", high(d).edge(CLOCK_AT + d.offset, d.constrained, 0.0)?), ("sce", low())]),
                two("GATE", "hold_rising", "fall_constraint", clock_to("gclk", Edge::Rise, GCLK_ON), |d| {
                    Ok(vec![("clk", clock_after_load(d)?), ("gate", gate_hold(d, false)?), ("sce", low())])
                }),
            ),
            // SCE with GATE low opens the latch alike
            two("SCE", "setup_rising", "rise_constraint", clock_to("gclk", Edge::Rise, GCLK_ON), |d| {
                Ok(vec![("clk", clock_edge(d)?), ("gate", low()), ("sce", Pwl::level(0.0).edge(CLOCK_AT - d.offset, d.constrained, d.vdd)?)])
            }),
            two("SCE", "setup_rising", "fall_constraint", Rule::StayOff { output: "gclk" }, |d| {
                Ok(vec![("clk", clock_edge(d)?), ("gate", low()), ("sce", high(d).edge(CLOCK_AT - d.offset, d.constrained, 0.0)?)])
            }),
            or_held(
                |d| Ok(vec![("clk", clock_edge(d)?), ("gate", low()), ("sce", Pwl::level(0.0).edge(CLOCK_AT + d.offset, d.constrained, d.vdd)?)]),
                two("SCE", "hold_rising", "rise_constraint", Rule::StayOff { output: "gclk" }, |d| {
                    Ok(vec![("clk", clock_after_load(d)?), ("gate", high(d).edge(2.025e-9, SETTING_SLEW, 0.0)?), ("sce", gate_hold(d, true)?)])
                }),
            ),
            or_held(
                |d| Ok(vec![("clk", clock_edge(d)?), ("gate", low()), ("sce", high(d).edge(CLOCK_AT + d.offset, d.constrained, 0.0)?)]),
                two("SCE", "hold_rising", "fall_constraint", clock_to("gclk", Edge::Rise, GCLK_ON), |d| {
                    Ok(vec![("clk", clock_after_load(d)?), ("gate", low()), ("sce", gate_hold(d, false)?)])
                }),
            ),
            pulse("CLK", "rise_constraint", pulse_rule("clk", Edge::Rise, "gclk", Edge::Rise, WATCH, GCLK_PULSE), |d| {
                Ok(vec![("clk", Pwl::level(0.0).pulse(PULSE_AT, d.offset, d.constrained, d.vdd)?), ("gate", high(d)), ("sce", low())])
            }),
            pulse("CLK", "fall_constraint", pulse_rule("clk", Edge::Rise, "gclk", Edge::Rise, PULSE_AT, GCLK_ON), |d| {
                let clock = Pwl::level(0.0).edge(0.525e-9, SETTING_SLEW, d.vdd)?.pulse(PULSE_AT, d.offset, d.constrained, 0.0)?;
                Ok(vec![("clk", clock), ("gate", Pwl::level(0.0).edge(1.525e-9, SETTING_SLEW, d.vdd)?), ("sce", low())])
            }),
        ]),
        other => bail!("the constraint check has no definitions for {other}"),
    }
}

/// One constraint table of the written Liberty, found or expected.
#[derive(Clone, Debug, PartialEq)]
pub struct TableName {
    pub pin: String,
    pub related: String,
    pub timing_type: String,
    pub table: String,
    pub when: Option<String>,
}

impl TableName {
    fn of(definition: &Definition) -> TableName {
        TableName {
            pin: definition.pin.into(),
            related: definition.related.into(),
            timing_type: definition.timing_type.into(),
            table: definition.table.into(),
            when: definition.when.map(str::to_string),
        }
    }

    /// The same table, with the two `when`s equal as functions of their pins.
    /// A `when` that does not parse matches nothing.
    pub fn matches(&self, other: &TableName) -> bool {
        self.pin == other.pin && self.related == other.related && self.timing_type == other.timing_type && self.table == other.table && same_when(self.when.as_deref(), other.when.as_deref())
    }

    pub fn mode(&self) -> &str {
        self.when.as_deref().unwrap_or("-")
    }
}

fn same_when(first: Option<&str>, second: Option<&str>) -> bool {
    let (Some(first), Some(second)) = (first, second) else {
        return first.is_none() && second.is_none();
    };
    let (Ok(first), Ok(second)) = (Expr::parse(first), Expr::parse(second)) else {
        return false;
    };
    let pins: Vec<String> = first.pins().union(&second.pins()).cloned().collect();
    if pins.len() > 16 {
        return false;
    }
    (0..1usize << pins.len()).all(|code| {
        let level = |name: &str| pins.iter().position(|p| p == name).map(|i| code >> i & 1 == 1);
        matches!((first.eval(&level), second.eval(&level)), (Ok(a), Ok(b)) if a == b)
    })
}

/// Every rise_constraint and fall_constraint table of a cell group.
pub fn constraint_tables(cell: &Group) -> Vec<(TableName, &Group)> {
    let mut found = Vec::new();
    for pin in cell.children("pin") {
        for timing in pin.children("timing") {
            for kind in ["rise_constraint", "fall_constraint"] {
                for table in timing.children(kind) {
                    let name = TableName {
                        pin: pin.args.first().cloned().unwrap_or_default(),
                        related: timing.attribute("related_pin").unwrap_or("").to_string(),
                        timing_type: timing.attribute("timing_type").unwrap_or("").to_string(),
                        table: kind.to_string(),
                        when: timing.attribute("when").map(str::to_string),
                    };
                    found.push((name, table));
                }
            }
        }
    }
    found
}

/// The middle index point of a table (index[len/2] on each axis) and the
/// limit written there, in s.
pub fn middle(library: &Group, table: &Group, two_axes: bool) -> Result<((f64, f64), f64)> {
    if library.attribute("time_unit") != Some("1ns") {
        bail!("the library's time unit is not 1ns");
    }
    let template = table.args.first().ok_or_else(|| anyhow!("the table names no template"))?;
    let template = library
        .children("lu_table_template")
        .find(|t| t.args.first() == Some(template))
        .ok_or_else(|| anyhow!("template {template} is missing"))?;
    let first = template.attribute("variable_1");
    let second = template.attribute("variable_2");
    let axes_known = if two_axes {
        first == Some("constrained_pin_transition") && second == Some("related_pin_transition")
    } else {
        matches!(first, Some("constrained_pin_transition") | Some("related_pin_transition")) && second.is_none()
    };
    if !axes_known || (table.complex("index_2").is_some() != two_axes) {
        bail!("the table's axes ({}, {}) are not those of its kind", first.unwrap_or("none"), second.unwrap_or("none"));
    }
    let values = table.table()?;
    let i = values.index_1.len() / 2;
    let j = if two_axes { values.index_2.len() / 2 } else { 0 };
    let related = if two_axes { values.index_2[j] } else { 0.0 };
    Ok(((values.index_1[i] * 1e-9, related * 1e-9), values.values[i][j] * 1e-9))
}

/// What one run measured: the delay (none where the output never made its
/// edge), the highest output level after the state is set, and its mean
/// level over the last 0.2 ns; the lowest level where the rule needs it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measured {
    pub delay: Option<f64>,
    pub peak: f64,
    pub settled: f64,
    pub trough: Option<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Trial {
    pub meets: bool,
    pub text: String,
}

fn holds(level: Level, measured: &Measured, vdd: f64) -> bool {
    match level {
        Level::EndAbove(share) => measured.settled > share * vdd,
        Level::EndBelow(share) => measured.settled < share * vdd,
        Level::PeakAbove(share) => measured.peak > share * vdd,
    }
}

fn describe(level: Level, measured: &Measured, vdd: f64) -> String {
    match level {
        Level::EndAbove(_) | Level::EndBelow(_) => format!("ends at {:.0} % of VDD", 100.0 * measured.settled / vdd),
        Level::PeakAbove(_) => format!("peaks at {:.0} % of VDD", 100.0 * measured.peak / vdd),
    }
}

/// Whether a run meets the definition, with its margin in words. A relaxed
/// run that misses the definition leaves the table undecided.
pub fn judge(rule: &Rule, vdd: f64, relaxed: Option<&Measured>, trial: &Measured) -> Result<Trial> {
    match rule {
        Rule::StayOff { .. } => Ok(Trial { meets: trial.peak < OFF * vdd, text: format!("peak {:.1} % of VDD", 100.0 * trial.peak / vdd) }),
        Rule::StayOn { .. } => {
            let trough = trial.trough.ok_or_else(|| anyhow!("the run measured no trough"))?;
            Ok(Trial { meets: trough > (1.0 - OFF) * vdd, text: format!("trough {:.1} % of VDD", 100.0 * trough / vdd) })
        }
        Rule::PushOut { levels, .. } => {
            let relaxed = relaxed.ok_or_else(|| anyhow!("no relaxed run"))?;
            let reference = relaxed.delay.ok_or_else(|| anyhow!("the relaxed run shows no output edge"))?;
            if !(reference > 0.0) {
                bail!("the relaxed delay is {reference:e} s");
            }
            if let Some(level) = levels.iter().find(|l| !holds(**l, relaxed, vdd)) {
                bail!("the relaxed run misses the definition: the output {}", describe(*level, relaxed, vdd));
            }
            let Some(delay) = trial.delay else {
                return Ok(Trial { meets: false, text: "lost, no output edge".into() });
            };
            let push_out = delay / reference - 1.0;
            let mut text = format!("push-out {:+.2} %", 100.0 * push_out);
            let mut meets = push_out < PUSH_OUT;
            if let Some(level) = levels.iter().find(|l| !holds(**l, trial, vdd)) {
                meets = false;
                let _ = write!(text, ", output {}", describe(*level, trial, vdd));
            }
            Ok(Trial { meets, text })
        }
    }
}

#[derive(Clone, Debug)]
pub struct Row {
    pub cell: String,
    pub name: TableName,
    pub point: Option<(f64, f64)>,
    pub two_axes: bool,
    pub limit: Option<f64>,
    pub plus: Option<Trial>,
    pub minus: Option<Trial>,
    /// a missing or unreadable table, or a result that could not be decided
    pub problem: Option<String>,
}

impl Row {
    pub fn passes(&self) -> bool {
        match (&self.problem, &self.plus, &self.minus) {
            (None, Some(plus), Some(minus)) => plus.meets && !minus.meets,
            _ => false,
        }
    }

    pub fn verdict(&self) -> String {
        if let Some(problem) = &self.problem {
            return format!("FAIL: {problem}");
        }
        match (&self.plus, &self.minus) {
            (Some(plus), Some(minus)) => match (plus.meets, minus.meets) {
                (true, false) => "pass".into(),
                (false, false) => "FAIL: the limit plus 1 ps misses the definition".into(),
                (true, true) => "FAIL: the limit minus 1 ps still meets the definition".into(),
                (false, true) => "FAIL: plus 1 ps misses and minus 1 ps meets the definition".into(),
            },
            _ => "FAIL: undecided".into(),
        }
    }
}

const RUNS: [&str; 3] = ["relaxed", "plus", "minus"];

/// The deck of one table: the relaxed run where the rule needs one, then the
/// limit plus and minus 1 ps.
pub fn deck(kit: &Kit, corner: &Corner, cell: &str, ports: &[String], definition: &Definition, point: (f64, f64), limit: f64, step: f64) -> Result<Job> {
    let pins = cell_pins(cell)?;
    for port in ports {
        if port != "vdd" && port != "vss" && !pins.inputs.contains(&port.as_str()) && !pins.outputs.contains(&port.as_str()) {
            bail!("port {port} of {cell} is neither a driven input nor a loaded output");
        }
    }
    for pin in pins.inputs.iter().chain(pins.outputs) {
        if !ports.iter().any(|p| p == pin) {
            bail!("{pin} is not a port of {cell} in the kit netlist");
        }
    }
    let vdd = corner.vdd;
    let end = pins.tstop - 0.1e-9;
    let half = num(vdd / 2.0);
    let output = match definition.rule {
        Rule::PushOut { output, .. } | Rule::StayOff { output } | Rule::StayOn { output } => output,
    };
    let offsets = match definition.rule {
        Rule::PushOut { relaxed, .. } => vec![("relaxed", relaxed), ("plus", limit + TRIAL_OFFSET), ("minus", limit - TRIAL_OFFSET)],
        Rule::StayOff { .. } | Rule::StayOn { .. } => vec![("plus", limit + TRIAL_OFFSET), ("minus", limit - TRIAL_OFFSET)],
    };

    let mut runs = String::new();
    let mut expect = Vec::new();
    for (start, stimulus) in starts(definition) {
        for (run, offset) in offsets.iter().map(|(run, offset)| (format!("{run}{start}"), *offset)) {
            let drive = Drive { vdd, constrained: point.0, related: point.1, offset };
            let waves = stimulus(&drive).with_context(|| format!("{run} run at offset {offset:e} s"))?;
            let _ = writeln!(runs, "* {run}: offset {}", num(offset));
            for input in pins.inputs {
                let driven: Vec<_> = waves.iter().filter(|(pin, _)| pin == input).collect();
                let [(_, wave)] = driven.as_slice() else {
                    bail!("the {run} run drives {input} {} times", driven.len());
                };
                let points: Vec<String> = wave.points().iter().map(|(t, v)| format!("{} {}", num(*t), num(*v))).collect();
                let _ = writeln!(runs, "alter @v{input}[pwl] = [ {} ]", points.join(" "));
            }
            if let Some((pin, _)) = waves.iter().find(|(pin, _)| !pins.inputs.contains(pin)) {
                bail!("the {run} run drives {pin}, which is no input");
            }
            let _ = writeln!(runs, "tran {step} {} 0 {step}", num(pins.tstop), step = num(step));
            if let Rule::PushOut { from, from_edge, output_edge, after, .. } = definition.rule {
                let _ = writeln!(runs, "let delay = -1");
                let _ = writeln!(
                    runs,
                    "meas tran delay trig v({from}) val={half} td={td} {}=1 targ v({output}) val={half} td={td} {}=1",
                    from_edge.word(),
                    output_edge.word(),
                    td = num(after)
                );
                let _ = writeln!(runs, "echo \"{run}_delay = $&delay\"");
                expect.push(format!("{run}_delay"));
            }
            let _ = writeln!(runs, "meas tran peak max v({output}) from={} to={}", num(WATCH), num(end));
            if let Rule::StayOn { .. } = definition.rule {
                let _ = writeln!(runs, "meas tran trough min v({output}) from={} to={}\necho \"{run}_trough = $&trough\"", num(WATCH), num(end));
                expect.push(format!("{run}_trough"));
            }
            // find at a fixed time failed once on a 2 ps grid, so the level is a mean
            let _ = writeln!(runs, "meas tran settled avg v({output}) from={} to={}", num(end - 0.2e-9), num(end));
            let _ = writeln!(runs, "echo \"{run}_peak = $&peak\"\necho \"{run}_settled = $&settled\"\ndestroy all");
            expect.push(format!("{run}_peak"));
            expect.push(format!("{run}_settled"));
        }
    }

    let mut sources = String::new();
    for input in pins.inputs {
        let _ = writeln!(sources, "v{input} {input} 0 pwl(0 0 1 0)");
    }
    let mut loads = String::new();
    for output in pins.outputs {
        let _ = writeln!(loads, "cload_{output} {output} 0 {}", num(LOAD));
    }
    let path = Path::new("decks/constraint_check.sp");
    let template = std::fs::read_to_string(&path).with_context(|| format!("deck template {} is missing", path.display()))?;
    let mut table = format!("{} {} {} {}", definition.pin, definition.related, definition.timing_type, definition.table);
    if let Some(when) = definition.when {
        let _ = write!(table, " when {when}");
    }
    let text = render(
        &template,
        &[
            ("cell", cell.to_string()),
            ("table", table.clone()),
            ("corner", corner.name.clone()),
            ("models", corner.model_lines(kit)),
            ("netlist", kit.cell_spice().display().to_string()),
            ("temperature", num(corner.temperature)),
            ("vdd", num(vdd)),
            ("sources", sources),
            ("ports", ports.join(" ")),
            ("loads", loads),
            ("runs", runs),
        ],
    )?;
    Ok(Job { label: format!("constraint check {cell} {table} {}", corner.name), deck: text, may_fail: vec!["delay".into()], expect })
}

fn measured(log: &Log, run: &str, rule: &Rule) -> Result<Measured> {
    let get = |name: &str| log.get(&format!("{run}_{name}")).ok_or_else(|| anyhow!("{run}_{name} is missing from the log"));
    let delay = match rule {
        Rule::StayOff { .. } | Rule::StayOn { .. } => None,
        Rule::PushOut { .. } => {
            let value = get("delay")?;
            if value == -1.0 {
                None
            } else if value > 0.0 {
                Some(value)
            } else {
                bail!("the {run} run measured a delay of {value:e} s");
            }
        }
    };
    let trough = match rule {
        Rule::StayOn { .. } => Some(get("trough")?),
        _ => None,
    };
    Ok(Measured { delay, peak: get("peak")?, settled: get("settled")?, trough })
}

/// The starts of a definition, each with the suffix of its run names.
fn starts(definition: &Definition) -> Vec<(&'static str, Stimulus)> {
    let mut list = vec![("", definition.stimulus)];
    if let Some(held) = definition.also {
        list.push(("_held", held));
    }
    list
}

/// The trials of a table from its deck's log, from one start or from two:
/// a trial meets the definition only where it does from every start.
pub fn trials(log: &Log, rule: &Rule, vdd: f64, two_starts: bool) -> Result<(Trial, Trial)> {
    let suffixes: &[&str] = if two_starts { &["", "_held"] } else { &[""] };
    let mut found: Vec<(Trial, Trial)> = Vec::new();
    for suffix in suffixes {
        let run = |name: &str| measured(log, &format!("{name}{suffix}"), rule);
        let relaxed = match rule {
            Rule::PushOut { .. } => Some(run(RUNS[0])?),
            Rule::StayOff { .. } | Rule::StayOn { .. } => None,
        };
        let plus = judge(rule, vdd, relaxed.as_ref(), &run(RUNS[1])?)?;
        let minus = judge(rule, vdd, relaxed.as_ref(), &run(RUNS[2])?)?;
        found.push((plus, minus));
    }
    let both = |pick: fn(&(Trial, Trial)) -> &Trial| Trial {
        meets: found.iter().all(|pair| pick(pair).meets),
        text: found.iter().map(|pair| pick(pair).text.clone()).collect::<Vec<_>>().join("; held "),
    };
    Ok((both(|pair| &pair.0), both(|pair| &pair.1)))
}

/// Selects the tables a run checks, by pin, timing type and table name.
pub type Select<'a> = &'a dyn Fn(&TableName) -> bool;

/// The tables of the Liberty that no definition knows, and the one table of
/// each selected definition or why it has none.
pub fn pair<'d, 'g>(definitions: &'d [Definition], found: &[(TableName, &'g Group)], select: Select) -> (Vec<TableName>, Vec<(&'d Definition, Result<&'g Group, String>)>) {
    let unknown = found
        .iter()
        .filter(|(name, _)| select(name) && !definitions.iter().any(|d| TableName::of(d).matches(name)))
        .map(|(name, _)| name.clone())
        .collect();
    let mut paired = Vec::new();
    for definition in definitions.iter().filter(|d| select(&TableName::of(d))) {
        let name = TableName::of(definition);
        let tables: Vec<&Group> = found.iter().filter(|(n, _)| n.matches(&name)).map(|(_, t)| *t).collect();
        let table = match tables.as_slice() {
            [table] => Ok(*table),
            [] => Err("the table is missing from the Liberty".to_string()),
            _ => Err(format!("the Liberty holds the table {} times", tables.len())),
        };
        paired.push((definition, table));
    }
    (unknown, paired)
}

/// Checks the selected constraint tables of one cell: every table that the
/// Liberty holds and every table that the cell's definitions expect.
pub fn check_cell(kit: &Kit, corner: &Corner, pool: &Pool, cell: &str, library: &Group, select: Select, step: f64) -> Result<Vec<Row>> {
    let group = library
        .children("cell")
        .find(|c| c.args.first().map(String::as_str) == Some(cell))
        .ok_or_else(|| anyhow!("{cell} is not in its Liberty file"))?;
    let ports: Vec<String> = kit
        .subcircuits()?
        .get(cell)
        .ok_or_else(|| anyhow!("{cell} is not in the kit's SPICE netlist"))?
        .iter()
        .map(|p| p.to_lowercase())
        .collect();
    let definitions = definitions(cell)?;
    let found = constraint_tables(group);

    let mut rows = Vec::new();
    let mut jobs = Vec::new();
    let blank = |name: TableName, two_axes: bool| Row { cell: cell.to_string(), name, point: None, two_axes, limit: None, plus: None, minus: None, problem: None };
    let (unknown, paired) = pair(&definitions, &found, select);
    for name in unknown {
        let mut row = blank(name, true);
        row.problem = Some("the check has no definition of this table".into());
        rows.push((row, None));
    }
    for (definition, table) in paired {
        let mut row = blank(TableName::of(definition), definition.two_axes);
        let table = match table {
            Ok(table) => table,
            Err(problem) => {
                row.problem = Some(problem);
                rows.push((row, None));
                continue;
            }
        };
        let (point, limit) = match middle(library, table, definition.two_axes) {
            Ok(found) => found,
            Err(error) => {
                row.problem = Some(format!("unreadable table: {error:#}"));
                rows.push((row, None));
                continue;
            }
        };
        row.point = Some(point);
        row.limit = Some(limit);
        match deck(kit, corner, cell, &ports, definition, point, limit, step) {
            Ok(job) => {
                jobs.push(job);
                rows.push((row, Some((jobs.len() - 1, definition.rule, definition.also.is_some()))));
            }
            Err(error) => {
                row.problem = Some(format!("undecided: {error:#}"));
                rows.push((row, None));
            }
        }
    }

    let logs = pool.run(&jobs);
    let mut out = Vec::new();
    for (mut row, job) in rows {
        if let Some((index, rule, two_starts)) = job {
            match logs[index].as_ref().map_err(|e| anyhow!("{e:#}")).and_then(|log| trials(log, &rule, corner.vdd, two_starts)) {
                Ok((plus, minus)) => {
                    row.plus = Some(plus);
                    row.minus = Some(minus);
                }
                Err(error) => row.problem = Some(format!("undecided: {error:#}")),
            }
        }
        out.push(row);
    }
    Ok(out)
}

pub fn report(rows: &[Row], command: &str, corner: &Corner, checked: &[(String, String)], step: f64) -> (String, bool) {
    let mut text = super::header(command, corner, checked);
    let _ = writeln!(
        text,
        "# each table at its middle index point, trials at the written limit plus and minus {} ps; push-out bound {} % over the relaxed run, off below {} % of VDD, full swing {} % of VDD; outputs loaded with {} fF, time steps up to {} ps",
        TRIAL_OFFSET * 1e12,
        PUSH_OUT * 100.0,
        OFF * 100.0,
        FULL * 100.0,
        LOAD * 1e15,
        step * 1e12
    );
    let _ = writeln!(
        text,
        "{:<15} {:<8} {:<8} {:<20} {:<16} {:<12} {:>15} {:>10}  {:<28} {:<28} verdict",
        "cell", "pin", "related", "timing type", "table", "when", "point ns", "limit ns", "at limit + 1 ps", "at limit - 1 ps"
    );
    let mut pass = true;
    for row in rows {
        pass &= row.passes();
        let point = match row.point {
            Some((constrained, related)) if row.two_axes => format!("{:.4}/{:.4}", constrained * 1e9, related * 1e9),
            Some((constrained, _)) => format!("{:.4}", constrained * 1e9),
            None => "-".into(),
        };
        let limit = row.limit.map(|l| format!("{:.6}", l * 1e9)).unwrap_or_else(|| "-".into());
        let trial = |t: &Option<Trial>| t.as_ref().map(|t| format!("{} ({})", if t.meets { "meets" } else { "misses" }, t.text)).unwrap_or_else(|| "-".into());
        let _ = writeln!(
            text,
            "{:<15} {:<8} {:<8} {:<20} {:<16} {:<12} {:>15} {:>10}  {:<28} {:<28} {}",
            row.cell,
            row.name.pin,
            row.name.related,
            row.name.timing_type,
            row.name.table,
            row.name.mode(),
            point,
            limit,
            trial(&row.plus),
            trial(&row.minus),
            row.verdict()
        );
    }
    let (verdict, whole) = super::verdict(Kind::Constraints, rows.len(), rows.iter().filter(|r| r.passes()).count());
    text += "\n";
    text += &verdict;
    (text, pass && whole)
}

pub fn run(kit: &Kit, corner_file: &Path, cell_list: &Path, lib: &Path, report_path: Option<&Path>, build: &Path, jobs: Option<usize>, step: f64) -> Result<()> {
    let corner = Corner::load(corner_file, kit)?;
    let cells = read_cell_list(cell_list, &crate::description::known(Path::new("."))?, &kit.subcircuits()?)?;
    let mut checked = Vec::new();
    let files = super::read_cells(&lib.join(&corner.name), &cells, &corner, &mut checked)?;
    let workers = crate::pool::workers(jobs)?;
    let pool = Pool::new(PoolConfig::new(build, workers, Duration::from_secs(1800)))?;
    let mut rows = Vec::new();
    for (cell, path, text) in &files {
        let library = liberty::read(text).with_context(|| format!("reading {}", path.display()))?;
        rows.extend(check_cell(kit, &corner, &pool, cell, &library, &|_| true, step).with_context(|| format!("constraint check of {cell}"))?);
    }
    let (text, pass) = report(&rows, &crate::report::command_line(), &corner, &checked, step);
    crate::report::publish(&text, report_path)?;
    let stats = pool.stats();
    println!("ngspice: {} ran, {} cached, {} failed, {:.1} CPU s", stats.ran, stats.cached, stats.failed, stats.cpu_seconds);
    if !pass {
        bail!("a constraint table fails its check at the written limit");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    const VDD: f64 = 1.08;

    fn crossing(points: &[(f64, f64)], level: f64, rising: bool) -> f64 {
        for pair in points.windows(2) {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            if (rising && v0 < level && v1 >= level) || (!rising && v0 > level && v1 <= level) {
                return t0 + (level - v0) / (v1 - v0) * (t1 - t0);
            }
        }
        panic!("no crossing of {level} in {points:?}");
    }

    #[test]
    fn a_pulse_crosses_half_the_supply_at_its_start_and_after_its_width() {
        for width in [0.1e-9, 0.5e-9, 2e-9] {
            let wave = Pwl::level(0.0).pulse(3e-9, width, 0.6e-9, VDD).unwrap();
            let rise = crossing(wave.points(), VDD / 2.0, true);
            let fall = crossing(wave.points(), VDD / 2.0, false);
            assert!((rise - 3e-9).abs() < 1e-18 && (fall - 3e-9 - width).abs() < 1e-18, "{width:e}: {:?}", wave.points());
        }
        // below the 1 ns ramp the pulse is a triangle of the ramp's slope
        let narrow = Pwl::level(VDD).pulse(3e-9, 0.2e-9, 0.6e-9, 0.0).unwrap();
        assert_eq!(narrow.points().len(), 4);
        let (t0, v0) = narrow.points()[1];
        let (t1, v1) = narrow.points()[2];
        assert!(((v0 - v1) / (t1 - t0) - VDD / 1e-9).abs() < 1e-3 * VDD / 1e-9);
        assert!(Pwl::level(0.0).pulse(3e-9, 0.0, 0.1e-9, VDD).is_err());
        assert!(Pwl::level(0.0).pulse(3e-9, -1e-12, 0.1e-9, VDD).is_err());
    }

    #[test]
    fn overlapping_edges_are_an_error() {
        let edge = Pwl::level(0.0).edge(1e-9, 0.06e-9, VDD).unwrap();
        assert_eq!(edge.points(), &[(0.0, 0.0), (0.95e-9, 0.0), (1.05e-9, VDD)]);
        assert!(edge.clone().edge(1.02e-9, 0.06e-9, 0.0).is_err());
        assert!(Pwl::level(0.0).edge(0.01e-9, 0.06e-9, VDD).is_err(), "an edge before time zero");
    }

    fn run(delay: Option<f64>, peak: f64, settled: f64) -> Measured {
        Measured { delay, peak, settled, trough: None }
    }

    const Q_RISES: Rule = Rule::PushOut { from: "clk", from_edge: Edge::Rise, output: "q", output_edge: Edge::Rise, after: WATCH, levels: Q_HIGH, relaxed: 3e-9 };

    #[test]
    fn push_out_just_under_and_just_over_five_percent() {
        let relaxed = run(Some(400e-12), VDD, VDD);
        let under = judge(&Q_RISES, VDD, Some(&relaxed), &run(Some(419.9e-12), VDD, VDD)).unwrap();
        let over = judge(&Q_RISES, VDD, Some(&relaxed), &run(Some(420.1e-12), VDD, VDD)).unwrap();
        assert!(under.meets && !over.meets, "{under:?} {over:?}");
        assert!(under.text.contains("+4.97 %"), "{}", under.text);
        let lost = judge(&Q_RISES, VDD, Some(&relaxed), &run(None, 0.0, 0.0)).unwrap();
        assert!(!lost.meets && lost.text.contains("lost"));
        // in time, but the value did not stay
        let dropped = judge(&Q_RISES, VDD, Some(&relaxed), &run(Some(401e-12), VDD, 0.1)).unwrap();
        assert!(!dropped.meets, "{dropped:?}");
    }

    #[test]
    fn a_relaxed_run_that_misses_the_definition_is_undecided() {
        let trial = run(Some(400e-12), VDD, VDD);
        assert!(judge(&Q_RISES, VDD, None, &trial).is_err());
        assert!(judge(&Q_RISES, VDD, Some(&run(None, VDD, VDD)), &trial).is_err());
        assert!(judge(&Q_RISES, VDD, Some(&run(Some(400e-12), VDD, 0.0)), &trial).is_err());
    }

    #[test]
    fn a_full_pulse_must_reach_ninety_percent_and_fall_back() {
        let rule = Rule::PushOut { from: "clk", from_edge: Edge::Rise, output: "gclk", output_edge: Edge::Rise, after: WATCH, levels: GCLK_PULSE, relaxed: 4.5e-9 };
        let relaxed = run(Some(100e-12), VDD, 0.0);
        assert!(judge(&rule, VDD, Some(&relaxed), &run(Some(101e-12), 0.91 * VDD, 0.0)).unwrap().meets);
        assert!(!judge(&rule, VDD, Some(&relaxed), &run(Some(101e-12), 0.89 * VDD, 0.0)).unwrap().meets);
        assert!(!judge(&rule, VDD, Some(&relaxed), &run(Some(101e-12), VDD, 0.11 * VDD)).unwrap().meets);
    }

    #[test]
    fn an_output_that_must_stay_off_stays_under_ten_percent() {
        let rule = Rule::StayOff { output: "gclk" };
        assert!(judge(&rule, VDD, None, &run(None, 0.099 * VDD, 0.0)).unwrap().meets);
        assert!(!judge(&rule, VDD, None, &run(None, 0.101 * VDD, 0.0)).unwrap().meets);
    }

    #[test]
    fn an_output_that_must_stay_on_stays_over_ninety_percent() {
        let rule = Rule::StayOn { output: "q" };
        let trough = |level: f64| Measured { delay: None, peak: VDD, settled: VDD, trough: Some(level * VDD) };
        assert!(judge(&rule, VDD, None, &trough(0.901)).unwrap().meets);
        assert!(!judge(&rule, VDD, None, &trough(0.899)).unwrap().meets);
        assert!(judge(&rule, VDD, None, &trough(0.899)).unwrap().text.contains("trough 89.9 % of VDD"));
        // a run without its trough is undecided, not a pass
        assert!(judge(&rule, VDD, None, &run(None, VDD, VDD)).is_err());
    }

    #[test]
    fn a_stay_on_table_reads_its_troughs_from_the_log() {
        let rule = Rule::StayOn { output: "q" };
        let full = [("plus_peak", VDD), ("plus_settled", VDD), ("plus_trough", 0.95 * VDD), ("minus_peak", VDD), ("minus_settled", 0.0), ("minus_trough", 0.0)];
        let (plus, minus) = trials(&log(&full), &rule, VDD, false).unwrap();
        assert!(plus.meets && !minus.meets);
        let without: Vec<(&str, f64)> = full.iter().copied().filter(|(name, _)| *name != "minus_trough").collect();
        assert!(trials(&log(&without), &rule, VDD, false).is_err());
    }

    fn row(plus: Option<bool>, minus: Option<bool>, problem: Option<&str>) -> Row {
        let trial = |meets: bool| Trial { meets, text: String::new() };
        Row {
            cell: "c".into(),
            name: TableName { pin: "D".into(), related: "CLK".into(), timing_type: "setup_rising".into(), table: "rise_constraint".into(), when: None },
            point: Some((0.64e-9, 0.64e-9)),
            two_axes: true,
            limit: Some(0.3e-9),
            plus: plus.map(trial),
            minus: minus.map(trial),
            problem: problem.map(str::to_string),
        }
    }

    #[test]
    fn only_a_limit_that_meets_above_and_misses_below_passes() {
        assert!(row(Some(true), Some(false), None).passes());
        assert!(!row(Some(false), Some(false), None).passes());
        assert!(!row(Some(true), Some(true), None).passes());
        assert!(!row(Some(false), Some(true), None).passes());
        assert!(!row(None, None, None).passes());
        assert!(!row(Some(true), Some(false), Some("undecided: x")).passes());
        assert!(row(Some(true), Some(true), None).verdict().contains("minus 1 ps still meets"));
    }

    #[test]
    fn one_failing_row_or_none_at_all_fails_the_report() {
        let corner = Corner::parse("name = \"c\"\nmos = \"mos_ss\"\ntemperature = 125\nsupply_fraction = 0.9\nready = true\n", 1.2).unwrap();
        for rows in [vec![row(Some(true), Some(false), None), row(Some(true), Some(true), None)], vec![row(Some(true), Some(true), None), row(Some(true), Some(false), None)]] {
            let (text, pass) = report(&rows, "test", &corner, &[], TIME_STEP);
            assert!(!pass && text.ends_with("\nconstraints: 2 figures, 1 within the bound: FAIL\n"), "{text}");
        }
        let (text, pass) = report(&[row(Some(true), Some(false), None)], "test", &corner, &[], TIME_STEP);
        assert!(pass && text.starts_with("# made by: test\n# corner c (1.08 V, 125 C)\n"), "{text}");
        assert!(text.ends_with("\nconstraints: 1 figures, 1 within the bound: PASS\n"), "{text}");
        assert!(!report(&[], "test", &corner, &[], TIME_STEP).1);
    }

    fn log(lines: &[(&str, f64)]) -> Log {
        Log { values: lines.iter().map(|(n, v)| (n.to_string(), *v)).collect() }
    }

    #[test]
    fn a_missing_or_strange_value_is_undecided() {
        let full = [("relaxed_delay", 400e-12), ("relaxed_peak", VDD), ("relaxed_settled", VDD), ("plus_delay", 410e-12), ("plus_peak", VDD), ("plus_settled", VDD), ("minus_delay", -1.0), ("minus_peak", 0.0), ("minus_settled", 0.0)];
        let (plus, minus) = trials(&log(&full), &Q_RISES, VDD, false).unwrap();
        assert!(plus.meets && !minus.meets);
        assert!(trials(&log(&full[..8]), &Q_RISES, VDD, false).is_err());
        let mut negative = full;
        negative[3].1 = -2e-12;
        assert!(trials(&log(&negative), &Q_RISES, VDD, false).is_err());
    }

    const LIBRARY: &str = "library (x) {\n  time_unit : \"1ns\";\n  lu_table_template (c) {\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n  }\n  lu_table_template (p) {\n    variable_1 : constrained_pin_transition;\n  }\n  cell (c) {\n    pin (D) {\n      timing () {\n        related_pin : \"CLK\";\n        timing_type : setup_rising;\n        rise_constraint (c) {\n          index_1 (\"0.1, 0.2, 0.3, 0.4\");\n          index_2 (\"1, 2, 3\");\n          values (\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\", \"10, 11, 12\");\n        }\n      }\n    }\n    pin (CLK) {\n      timing () {\n        related_pin : \"CLK\";\n        timing_type : min_pulse_width;\n        fall_constraint (p) {\n          index_1 (\"0.1, 0.2, 0.3\");\n          values (\"1, 2, 3\");\n        }\n      }\n    }\n  }\n}\n";

    fn first_tables(text: &str) -> (Group, Vec<(TableName, Group)>) {
        let library = liberty::read(text).unwrap();
        let cell = library.children("cell").next().unwrap().clone();
        let tables = constraint_tables(&cell).into_iter().map(|(n, g)| (n, g.clone())).collect();
        (library, tables)
    }

    #[test]
    fn the_middle_point_is_half_way_along_each_index() {
        let (library, tables) = first_tables(LIBRARY);
        assert_eq!(tables.len(), 2);
        assert_eq!(tables[0].0, TableName { pin: "D".into(), related: "CLK".into(), timing_type: "setup_rising".into(), table: "rise_constraint".into(), when: None });
        let ((constrained, related), limit) = middle(&library, &tables[0].1, true).unwrap();
        assert!((constrained - 0.3e-9).abs() < 1e-18 && (related - 2e-9).abs() < 1e-18 && (limit - 8e-9).abs() < 1e-18);
        let ((constrained, _), limit) = middle(&library, &tables[1].1, false).unwrap();
        assert!((constrained - 0.2e-9).abs() < 1e-18 && (limit - 2e-9).abs() < 1e-18);
    }

    #[test]
    fn tables_of_another_shape_or_unit_are_refused() {
        let (library, tables) = first_tables(LIBRARY);
        assert!(middle(&library, &tables[0].1, false).is_err(), "two axes read as one");
        assert!(middle(&library, &tables[1].1, true).is_err(), "one axis read as two");
        let (library, tables) = first_tables(&LIBRARY.replace("\"1ns\"", "\"1ps\""));
        assert!(middle(&library, &tables[0].1, true).is_err());
        let (library, tables) = first_tables(&LIBRARY.replace("variable_2 : related_pin_transition", "variable_2 : total_output_net_capacitance"));
        assert!(middle(&library, &tables[0].1, true).is_err());
        let (library, tables) = first_tables(&LIBRARY.replace("\"4, 5, 6\"", "\"4, 5\""));
        assert!(middle(&library, &tables[0].1, true).is_err());
        let (library, tables) = first_tables(&LIBRARY.replace("\"4, 5, 6\"", "\"4, 5, nan\""));
        assert!(middle(&library, &tables[0].1, true).is_err());
        let (library, tables) = first_tables(&LIBRARY.replace("lu_table_template (c)", "lu_table_template (other)"));
        assert!(middle(&library, &tables[0].1, true).is_err());
    }

    #[test]
    fn every_definition_drives_every_input_once() {
        for cell in ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_lgcp_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1"] {
            let pins = cell_pins(cell).unwrap();
            for definition in definitions(cell).unwrap() {
                // a negative offset is no pulse width, so only the others must give waves
                for (offset, (_, stimulus)) in [-0.3e-9, 0.05e-9, 3e-9].into_iter().flat_map(|offset| starts(&definition).into_iter().map(move |start| (offset, start))) {
                    let drive = Drive { vdd: VDD, constrained: 0.6408e-9, related: 0.6408e-9, offset };
                    let waves = match stimulus(&drive) {
                        Ok(waves) => waves,
                        Err(_) if offset < 0.0 && !definition.two_axes => continue,
                        Err(error) => panic!("{cell} {definition:?} at {offset:e}: {error}"),
                    };
                    let mut driven: Vec<&str> = waves.iter().map(|(pin, _)| *pin).collect();
                    driven.sort();
                    let mut inputs = pins.inputs.to_vec();
                    inputs.sort();
                    assert_eq!(driven, inputs, "{cell} {definition:?}");
                }
            }
        }
        assert!(definitions("nokit_cell").is_err());
    }

    fn crossing_after(points: &[(f64, f64)], level: f64, rising: bool, after: f64) -> f64 {
        let later: Vec<(f64, f64)> = points.iter().copied().filter(|(t, _)| *t >= after).collect();
        crossing(&later, level, rising)
    }

    // the latch's tables: D moves `offset` before (setup) or after (hold) the
    // GATE fall at the related slew, and the GATE pulse comes after D has risen
    #[test]
    fn the_latch_definitions_place_d_around_the_closing_gate() {
        let definitions = definitions("sg13g2_dlhq_1").unwrap();
        let names: Vec<(&str, &str, &str)> = definitions.iter().map(|d| (d.pin, d.timing_type, d.table)).collect();
        assert_eq!(
            names,
            [
                ("D", "setup_falling", "rise_constraint"),
                ("D", "setup_falling", "fall_constraint"),
                ("D", "hold_falling", "rise_constraint"),
                ("D", "hold_falling", "fall_constraint"),
                ("GATE", "min_pulse_width", "rise_constraint")
            ]
        );
        let drive = Drive { vdd: VDD, constrained: 0.174e-9, related: 0.6408e-9, offset: 0.2e-9 };
        for definition in &definitions[..4] {
            let waves: BTreeMap<&str, Pwl> = (definition.stimulus)(&drive).unwrap().into_iter().collect();
            assert_eq!(waves["gate"].points()[0].1, VDD);
            assert!((crossing(waves["gate"].points(), VDD / 2.0, false) - CLOCK_AT).abs() < 1e-18);
            let d = waves["d"].points();
            let rising = definition.table == "rise_constraint";
            let at = if definition.timing_type == "setup_falling" { CLOCK_AT - 0.2e-9 } else { CLOCK_AT + 0.2e-9 };
            let edge = &d[d.len() - 2..];
            assert!((crossing(edge, VDD / 2.0, rising) - at).abs() < 1e-18, "{definition:?}");
            assert_eq!(edge[1].1 == VDD, rising);
            // a hold's D takes its level through the open latch at 1 ns
            if definition.timing_type == "hold_falling" {
                assert_eq!(d.len(), 5, "{definition:?}");
                assert_eq!(d[0].1 == VDD, rising, "{definition:?}");
                assert!((crossing(&d[..3], VDD / 2.0, !rising) - 1.025e-9).abs() < 1e-18, "{definition:?}");
            }
        }
        let pulse = &definitions[4];
        let waves: BTreeMap<&str, Pwl> = (pulse.stimulus)(&Drive { constrained: 2.5074e-9, ..drive }).unwrap().into_iter().collect();
        let d_rise = crossing(waves["d"].points(), VDD / 2.0, true);
        let gate = waves["gate"].points();
        assert!(crossing(gate, VDD / 2.0, false) < d_rise);
        assert!((crossing_after(gate, VDD / 2.0, true, d_rise) - LATCH_PULSE_AT).abs() < 1e-18);
        // the slowest pulse ramp starts after D has risen
        assert!(gate[3].0 > 1.025e-9 + SETTING_SLEW / 1.2, "{gate:?}");
    }

    // each enable table moves its own pin once, offset from the clock edge,
    // and holds the other enable low
    #[test]
    fn the_enables_of_the_clock_gate_with_a_test_pin() {
        let definitions = definitions("sg13g2_slgcp_1").unwrap();
        let tables: Vec<(&str, &str, &str)> = definitions.iter().map(|d| (d.pin, d.timing_type, d.table)).collect();
        assert_eq!(
            tables,
            [
                ("GATE", "setup_rising", "rise_constraint"),
                ("GATE", "setup_rising", "fall_constraint"),
                ("GATE", "hold_rising", "rise_constraint"),
                ("GATE", "hold_rising", "fall_constraint"),
                ("SCE", "setup_rising", "rise_constraint"),
                ("SCE", "setup_rising", "fall_constraint"),
                ("SCE", "hold_rising", "rise_constraint"),
                ("SCE", "hold_rising", "fall_constraint"),
                ("CLK", "min_pulse_width", "rise_constraint"),
                ("CLK", "min_pulse_width", "fall_constraint"),
            ]
        );
        let offset = 0.2e-9;
        let drive = Drive { vdd: VDD, constrained: 0.174e-9, related: 0.6408e-9, offset };
        for definition in &definitions {
            let waves = (definition.stimulus)(&drive).unwrap();
            let wave = |pin: &str| waves.iter().find(|(p, _)| *p == pin).unwrap().1.points().to_vec();
            let (moved, held) = match definition.pin {
                "GATE" => ("gate", "sce"),
                "SCE" => ("sce", "gate"),
                _ => {
                    assert_eq!(wave("sce"), [(0.0, 0.0)], "{definition:?}");
                    continue;
                }
            };
            let rise = definition.table == "rise_constraint";
            let points = wave(moved);
            let edge = &points[points.len() - 2..];
            if definition.timing_type == "setup_rising" {
                assert_eq!(wave(held), [(0.0, 0.0)], "{definition:?}");
                assert_eq!(points.len(), 3, "{definition:?}");
                assert!(((edge[0].0 + edge[1].0) / 2.0 - (CLOCK_AT - offset)).abs() < 1e-18, "{definition:?}");
            } else {
                // a hold starts from a clock pulse, the enables moving at 2 ns
                assert_eq!(wave("clk").len(), 7, "{definition:?}");
                assert_eq!(points.len(), 5, "{definition:?}");
                assert_eq!(points[0].1 == VDD, rise, "{definition:?}");
                assert!(((edge[0].0 + edge[1].0) / 2.0 - (CLOCK_AT + offset)).abs() < 1e-18, "{definition:?}");
                let other = wave(held);
                if rise {
                    assert_eq!(other.len(), 3, "{definition:?}");
                    assert_eq!((other[0].1, other[2].1), (VDD, 0.0), "{definition:?}");
                } else {
                    assert_eq!(other, [(0.0, 0.0)], "{definition:?}");
                }
            }
            assert_eq!(edge[1].1 == VDD, rise, "{definition:?}");
        }
        let (gate, test) = (cell_pins("sg13g2_lgcp_1").unwrap(), cell_pins("sg13g2_slgcp_1").unwrap());
        assert_eq!(test.inputs, ["clk", "gate", "sce"]);
        assert_eq!((test.outputs, test.tstop), (gate.outputs, gate.tstop));
    }

    #[test]
    fn a_when_matches_the_same_function_in_any_spelling() {
        assert!(same_when(None, None));
        assert!(same_when(Some("(D * !SCD)"), Some("D&!SCD")));
        assert!(same_when(Some("(D * !SCD)"), Some("(!SCD * D)")));
        assert!(!same_when(Some("(D * !SCD)"), Some("(!D * SCD)")));
        assert!(!same_when(Some("!SCE"), Some("SCE")));
        assert!(!same_when(Some("!SCE"), None));
        assert!(!same_when(None, Some("SCE")));
        assert!(!same_when(Some("(D * !SCD"), Some("(D * !SCD")));
    }

    // the rows of the scan flip-flop's tables, each with the when it is written under
    fn scan_tables() -> Vec<(&'static str, &'static str, &'static str, &'static str, Option<&'static str>)> {
        let mut rows = Vec::new();
        for (pin, when) in [("D", Some("!SCE")), ("SCD", Some("SCE")), ("SCE", Some("(!D * SCD)")), ("SCE", Some("(D * !SCD)"))] {
            for timing_type in ["setup_rising", "hold_rising"] {
                for table in ["rise_constraint", "fall_constraint"] {
                    rows.push((pin, "CLK", timing_type, table, when));
                }
            }
        }
        for (pin, related, timing_type) in [
            ("RESET_B", "CLK", "recovery_rising"),
            ("RESET_B", "CLK", "removal_rising"),
            ("SET_B", "CLK", "recovery_rising"),
            ("SET_B", "CLK", "removal_rising"),
            ("SET_B", "RESET_B", "non_seq_setup_rising"),
            ("SET_B", "RESET_B", "non_seq_hold_rising"),
        ] {
            rows.push((pin, related, timing_type, "rise_constraint", None));
        }
        rows.extend([
            ("CLK", "CLK", "min_pulse_width", "rise_constraint", None),
            ("CLK", "CLK", "min_pulse_width", "fall_constraint", None),
            ("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", None),
            ("SET_B", "SET_B", "min_pulse_width", "fall_constraint", None),
        ]);
        rows
    }

    #[test]
    fn the_scan_flip_flop_has_one_definition_a_table() {
        let definitions = definitions("sg13g2_sdfbbp_1").unwrap();
        let expected = scan_tables();
        assert_eq!(definitions.len(), expected.len());
        for (pin, related, timing_type, table, when) in expected {
            let name = TableName { pin: pin.into(), related: related.into(), timing_type: timing_type.into(), table: table.into(), when: when.map(str::to_string) };
            let found: Vec<&Definition> = definitions.iter().filter(|d| TableName::of(d).matches(&name)).collect();
            assert_eq!(found.len(), 1, "{name:?}");
            assert_eq!(found[0].two_axes, timing_type != "min_pulse_width", "{name:?}");
        }
        // removal and the race's hold are judged on a level, where Q must stay set
        for timing_type in ["removal_rising", "non_seq_hold_rising"] {
            let definition = definitions.iter().find(|d| d.pin == "SET_B" && d.timing_type == timing_type).unwrap();
            assert_eq!(definition.rule, Rule::StayOn { output: "q" });
        }
        let race = definitions.iter().find(|d| d.timing_type == "non_seq_setup_rising").unwrap();
        assert!(matches!(race.rule, Rule::PushOut { from: "set_b", from_edge: Edge::Rise, output: "q", output_edge: Edge::Fall, .. }));
    }

    // the two SCE setup groups share pin, related pin and timing type
    fn scan_library(first_when: &str, second_when: &str) -> Group {
        let group = |when: &str| format!("      timing () {{\n        related_pin : \"CLK\";\n        timing_type : setup_rising;\n        {when}\n        rise_constraint (c) {{\n          index_1 (\"0.1, 0.2\");\n          index_2 (\"0.1, 0.2\");\n          values (\"1, 2\", \"3, 4\");\n        }}\n      }}\n");
        let text = format!("library (x) {{\n  time_unit : \"1ns\";\n  cell (sg13g2_sdfbbp_1) {{\n    pin (SCE) {{\n{}{}    }}\n  }}\n}}\n", group(first_when), group(second_when));
        liberty::read(&text).unwrap()
    }

    fn sce_setup_rise(name: &TableName) -> bool {
        name.pin == "SCE" && name.timing_type == "setup_rising" && name.table == "rise_constraint"
    }

    #[test]
    fn tables_that_share_their_timing_type_are_told_apart_by_when() {
        let definitions = definitions("sg13g2_sdfbbp_1").unwrap();
        let library = scan_library("when : \"(!D * SCD)\";", "when : \"D&!SCD\";");
        let cell = library.children("cell").next().unwrap();
        let found = constraint_tables(cell);
        let (unknown, paired) = pair(&definitions, &found, &sce_setup_rise);
        assert!(unknown.is_empty(), "{unknown:?}");
        assert_eq!(paired.len(), 2);
        assert!(std::ptr::eq(*paired[0].1.as_ref().unwrap(), found[0].1), "{:?}", paired[0].0.when);
        assert!(std::ptr::eq(*paired[1].1.as_ref().unwrap(), found[1].1), "{:?}", paired[1].0.when);

        // a when left out, garbled or repeated leaves a table unknown or missing
        for (first, unknown_count, problems) in [
            ("", 1, ["missing from the Liberty"].as_slice()),
            ("when : \"(!D * SCD\";", 1, ["missing from the Liberty"].as_slice()),
            ("when : \"(D * !SCD)\";", 0, ["missing from the Liberty", "2 times"].as_slice()),
        ] {
            let library = scan_library(first, "when : \"(D * !SCD)\";");
            let cell = library.children("cell").next().unwrap();
            let found = constraint_tables(cell);
            let (unknown, paired) = pair(&definitions, &found, &sce_setup_rise);
            assert_eq!(unknown.len(), unknown_count, "{first}");
            let found_problems: Vec<String> = paired.iter().filter_map(|(_, t)| t.as_ref().err().cloned()).collect();
            assert_eq!(found_problems.len(), problems.len(), "{first}: {found_problems:?}");
            for problem in problems {
                assert!(found_problems.iter().any(|p| p.contains(problem)), "{first}: {found_problems:?}");
            }
        }
    }

    // each SCE stimulus holds D and SCD apart in the measured cycle, and
    // every scan data stimulus moves a pin after the preclock
    #[test]
    fn the_scan_stimuli_move_a_pin_and_hold_d_and_scd_apart() {
        let definitions = definitions("sg13g2_sdfbbp_1").unwrap();
        let drive = Drive { vdd: VDD, constrained: 0.6408e-9, related: 0.6408e-9, offset: 0.2e-9 };
        let at = |points: &[(f64, f64)], time: f64| points.iter().rev().find(|(t, _)| *t <= time).unwrap().1;
        let mut scan_tables = 0;
        for definition in definitions.iter().filter(|d| matches!(d.pin, "D" | "SCD" | "SCE")) {
            let waves = (definition.stimulus)(&drive).unwrap();
            let wave = |pin: &str| waves.iter().find(|(name, _)| *name == pin).unwrap().1.points().to_vec();
            let moved = ["d", "scd", "sce"].iter().filter(|pin| at(&wave(pin), 0.0) != at(&wave(pin), 4e-9)).count();
            assert!(moved >= 1, "{definition:?}");
            assert_eq!(wave("set_b"), vec![(0.0, VDD)]);
            assert_eq!(wave("reset_b"), vec![(0.0, VDD)]);
            if definition.pin == "SCE" {
                let (d, scd) = (at(&wave("d"), 4e-9), at(&wave("scd"), 4e-9));
                assert_ne!(d, scd, "{definition:?}");
                assert_eq!(definition.when == Some("(D * !SCD)"), d == VDD, "{definition:?}");
            }
            scan_tables += 1;
        }
        assert_eq!(scan_tables, 16);
    }

    // the scan flip-flop's asynchronous tables move its data pins at 2 ns, the plain flip-flop's hold D
    #[test]
    fn the_asynchronous_stimuli_move_the_scan_pins() {
        let drive = Drive { vdd: VDD, constrained: 0.6408e-9, related: 0.6408e-9, offset: 0.2e-9 };
        let asynchronous = |definition: &&Definition| matches!(definition.timing_type, "recovery_rising" | "removal_rising" | "non_seq_setup_rising" | "non_seq_hold_rising");
        let scan = definitions("sg13g2_sdfbbp_1").unwrap();
        let tables: Vec<&Definition> = scan.iter().filter(asynchronous).collect();
        assert_eq!(tables.len(), 6);
        for definition in tables {
            let waves = (definition.stimulus)(&drive).unwrap();
            for pin in ["d", "scd", "sce"] {
                let points = waves.iter().find(|(name, _)| *name == pin).unwrap().1.points().to_vec();
                assert_eq!(points.len(), 3, "{definition:?} {pin}");
                assert_ne!(points[0].1, points[2].1, "{definition:?} {pin}");
                assert!(points[2].0 < 2.1e-9, "{definition:?} {pin}");
            }
        }
        let plain = definitions("sg13g2_dfrbp_1").unwrap();
        for definition in plain.iter().filter(asynchronous) {
            let waves = (definition.stimulus)(&drive).unwrap();
            assert_eq!(waves.iter().find(|(name, _)| *name == "d").unwrap().1.points(), &[(0.0, VDD)]);
            assert!(definition.also.is_none(), "{definition:?}");
        }
        // the second start of the scan flip-flop's holds them from time zero
        for definition in scan.iter().filter(asynchronous) {
            let waves = (definition.also.expect("a held start"))(&drive).unwrap();
            for pin in ["d", "scd", "sce"] {
                assert_eq!(waves.iter().find(|(name, _)| *name == pin).unwrap().1.points().len(), 1, "{definition:?} {pin}");
            }
        }
    }

    // the held start of a scan data table holds every pin but a hold's own,
    // which the preclock takes at its other level
    #[test]
    fn the_held_scan_stimuli_move_only_a_hold_pin() {
        let drive = Drive { vdd: VDD, constrained: 0.6408e-9, related: 0.6408e-9, offset: 0.2e-9 };
        let at = |points: &[(f64, f64)], time: f64| points.iter().rev().find(|(t, _)| *t <= time).unwrap().1;
        let definitions = definitions("sg13g2_sdfbbp_1").unwrap();
        let data: Vec<&Definition> = definitions.iter().filter(|d| matches!(d.pin, "D" | "SCD" | "SCE")).collect();
        assert_eq!(data.len(), 16);
        for definition in data {
            let waves = (definition.also.expect("a held start"))(&drive).unwrap();
            let moved = (definition.stimulus)(&drive).unwrap();
            let wave = |waves: &[(&str, Pwl)], pin: &str| waves.iter().find(|(name, _)| *name == pin).unwrap().1.points().to_vec();
            for pin in ["d", "scd", "sce"] {
                let constrained = pin == definition.pin.to_lowercase();
                let moves = at(&wave(&waves, pin), 0.0) != at(&wave(&waves, pin), 4e-9);
                assert_eq!(moves, constrained && definition.timing_type == "hold_rising", "{definition:?} {pin}");
                // both starts reach the same levels for the measured cycle
                assert_eq!(at(&wave(&waves, pin), 4e-9), at(&wave(&moved, pin), 4e-9), "{definition:?} {pin}");
            }
        }
    }

    fn pair_log(plus: (f64, f64), minus: (f64, f64)) -> Log {
        let mut lines = Vec::new();
        for (suffix, index) in [("", 0), ("_held", 1)] {
            let delay = |pair: (f64, f64)| if index == 0 { pair.0 } else { pair.1 };
            for (run, value) in [("relaxed", 400e-12), ("plus", delay(plus)), ("minus", delay(minus))] {
                lines.push((format!("{run}{suffix}_delay"), value));
                lines.push((format!("{run}{suffix}_peak"), VDD));
                lines.push((format!("{run}{suffix}_settled"), VDD));
            }
        }
        let refs: Vec<(&str, f64)> = lines.iter().map(|(n, v)| (n.as_str(), *v)).collect();
        log(&refs)
    }

    // delays of the two starts: 410 ps meets the 5 % push-out on 400 ps, 430 ps misses it
    #[test]
    fn a_limit_of_two_starts_must_hold_from_both_and_be_missed_from_one() {
        let judged = |plus, minus| {
            let (plus, minus) = trials(&pair_log(plus, minus), &Q_RISES, VDD, true).unwrap();
            (plus.meets, minus.meets)
        };
        assert_eq!(judged((410e-12, 410e-12), (430e-12, 410e-12)), (true, false));
        assert_eq!(judged((410e-12, 410e-12), (410e-12, 430e-12)), (true, false));
        assert_eq!(judged((410e-12, 410e-12), (410e-12, 410e-12)), (true, true));
        assert_eq!(judged((430e-12, 410e-12), (430e-12, 430e-12)), (false, false));
        assert_eq!(judged((410e-12, 430e-12), (430e-12, 430e-12)), (false, false));
        let (plus, _) = trials(&pair_log((410e-12, 430e-12), (430e-12, 430e-12)), &Q_RISES, VDD, true).unwrap();
        assert!(plus.text.contains("; held push-out +7.50 %"), "{}", plus.text);
        // a log without the held runs is undecided
        let one = log(&[("relaxed_delay", 400e-12), ("relaxed_peak", VDD), ("relaxed_settled", VDD), ("plus_delay", 410e-12), ("plus_peak", VDD), ("plus_settled", VDD), ("minus_delay", 430e-12), ("minus_peak", VDD), ("minus_settled", VDD)]);
        assert!(trials(&one, &Q_RISES, VDD, false).is_ok());
        assert!(trials(&one, &Q_RISES, VDD, true).is_err());
    }
}
