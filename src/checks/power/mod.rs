pub mod state;
pub mod when;

use super::Kind;
use crate::corner::Corner;
use crate::deck::{num, pwl_vector, ramp_time, render, Wave};
use crate::kit::{read_cell_list, Kit};
use crate::liberty::{self, Group};
use crate::parse::Log;
use crate::pool::{Job, Pool, PoolConfig};
use crate::table::Table;
use anyhow::{anyhow, bail, Context as _, Result};
use state::{Model, State};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::time::Duration;
use when::Expr;

/// Energy bound: a share of the ngspice value, or an absolute floor for
/// energies near zero.
pub const ENERGY_PCT: f64 = 2.0;
pub const ENERGY_FLOOR: f64 = 0.1e-15;
pub const LEAKAGE_PCT: f64 = 3.0;

/// Edges that set a state: 50 ps slews, 1 ns apart from 0.5 ns.
const SET_SLEW: f64 = 0.05e-9;
const SET_START: f64 = 0.5e-9;
const SET_STEP: f64 = 1e-9;
/// Time from the last setting edge to the start of the event's ramp.
const HOLD: f64 = 3e-9;
/// Window before the event in which the static current is read.
const QUIET: f64 = 1e-9;
/// Time between the setting of a state, the toggle of a quiet edge there and
/// back, and the measured edge.
const WARM_UP: f64 = 2e-9;
/// Outputs are loaded with this where the table has no load axis.
pub const QUIET_LOAD: f64 = 1e-15;
/// Share of the supply within which a level counts as a rail.
const RAIL: f64 = 0.1;

pub fn energy_within(table: f64, simulated: f64) -> bool {
    (table - simulated).abs() <= (ENERGY_PCT / 100.0 * simulated.abs()).max(ENERGY_FLOOR)
}

pub fn leakage_within(table: f64, simulated: f64) -> bool {
    (table - simulated).abs() <= LEAKAGE_PCT / 100.0 * simulated.abs()
}

/// One edge whose supply energy is measured, from a set state.
#[derive(Clone, Debug)]
pub struct Event {
    /// the input that moves, by its index in the model
    pub pin: usize,
    pub rise: bool,
    pub slew: f64,
    /// on every output
    pub load: f64,
    /// the state before the edge
    pub state: State,
}

/// The cell as the check simulates it.
pub struct Context<'a> {
    pub kit: &'a Kit,
    pub corner: &'a Corner,
    pub model: Model,
    pub ports: Vec<String>,
    pub nodes: Vec<String>,
    pub paths: BTreeMap<State, state::Path>,
    pub decks: PathBuf,
}

fn on_rail(voltage: f64, vdd: f64) -> Option<bool> {
    if voltage > (1.0 - RAIL) * vdd {
        Some(true)
    } else if voltage < RAIL * vdd {
        Some(false)
    } else {
        None
    }
}

fn level_name(level: Option<bool>) -> &'static str {
    match level {
        Some(true) => "1",
        Some(false) => "0",
        None => "between the rails",
    }
}

impl<'a> Context<'a> {
    pub fn new(kit: &'a Kit, corner: &'a Corner, root: &Path, cell: &Group) -> Result<Context<'a>> {
        let model = Model::from_liberty(cell)?;
        let ports = kit
            .subcircuits()?
            .get(&model.cell)
            .ok_or_else(|| anyhow!("{} is not in the kit's SPICE netlist", model.cell))?
            .iter()
            .map(|p| p.to_lowercase())
            .collect::<Vec<_>>();
        for pin in model.inputs.iter().chain(model.outputs.iter().map(|(p, _)| p)) {
            if !ports.contains(&pin.to_lowercase()) {
                bail!("pin {pin} of {} is no port of its netlist", model.cell);
            }
        }
        let netlist = std::fs::read_to_string(kit.cell_spice()).context("the kit's cell netlist")?;
        let nodes = state::internal_nodes(&netlist, &model.cell)?;
        let paths = model.paths()?;
        Ok(Context { kit, corner, model, ports, nodes, paths, decks: root.join("decks") })
    }

    fn template(&self, name: &str) -> Result<String> {
        let path = self.decks.join(name);
        std::fs::read_to_string(&path).with_context(|| format!("deck template {} is missing", path.display()))
    }

    fn common(&self) -> Vec<(&'static str, String)> {
        vec![
            ("cell", self.model.cell.clone()),
            ("corner", self.corner.name.clone()),
            ("models", self.corner.model_lines(self.kit)),
            ("netlist", self.kit.cell_spice().display().to_string()),
            ("temperature", num(self.corner.temperature)),
            ("vdd", num(self.corner.vdd)),
            ("ports", self.ports.join(" ")),
        ]
    }

    fn loads(&self, load: f64) -> String {
        self.model.outputs.iter().map(|(pin, _)| format!("cload_{0} {0} 0 {1}\n", pin.to_lowercase(), num(load))).collect()
    }

    fn settable(&self, state: &State) -> bool {
        self.paths.contains_key(state)
    }

    /// Input waves that set `state` and, with an event, move its pin after
    /// the hold; returns the waves and the time the setting ends.
    fn waves(&self, state: &State, event: Option<&Event>) -> Result<(Vec<Wave>, f64)> {
        let path = self.paths.get(state).ok_or_else(|| anyhow!("{}: no input sequence sets {}", self.model.cell, self.model.describe(state)))?;
        let vdd = self.corner.vdd;
        let level = |high: bool| if high { vdd } else { 0.0 };
        let mut waves: Vec<Wave> = self.model.inputs.iter().map(|_| Wave::new(0.0)).collect();
        let mut end = 0.0;
        for (step, (pin, high)) in path.iter().enumerate() {
            end = SET_START + step as f64 * SET_STEP;
            waves[*pin] = waves[*pin].clone().edge(end, SET_SLEW, level(*high));
        }
        if let Some(event) = event {
            if state.inputs[event.pin] == event.rise {
                bail!("the event's pin already stands at its final level");
            }
            // a floating node can hold charge from how the state was set: the
            // first GATE fall of sg13g2_lgcp_1 with its latch holding 1 drew
            // 1.74 fJ and every later one 1.50 fJ, so an edge that moves no
            // output is measured after one toggle of its pin there and back
            if self.repeats(event)? {
                let ramp = ramp_time(event.slew);
                let away = end + WARM_UP + ramp / 2.0;
                let back = away + ramp + WARM_UP;
                waves[event.pin] = waves[event.pin].clone().edge(away, event.slew, level(event.rise)).edge(back, event.slew, level(!event.rise));
                end = back + ramp / 2.0;
            }
            let at = end + HOLD + ramp_time(event.slew) / 2.0;
            waves[event.pin] = waves[event.pin].clone().edge(at, event.slew, level(event.rise));
        }
        Ok((waves, end))
    }

    /// Whether the event's edge moves no output and its reverse brings the
    /// state back, so that the edge can be toggled once before it is measured.
    pub fn repeats(&self, event: &Event) -> Result<bool> {
        let after = self.model.after_edge(&event.state, event.pin, event.rise)?;
        let back = self.model.after_edge(&after, event.pin, !event.rise)?;
        Ok(self.model.output_levels(&after)? == self.model.output_levels(&event.state)? && back == event.state)
    }

    fn sources(&self, waves: &[Wave]) -> String {
        self.model
            .inputs
            .iter()
            .zip(waves)
            .map(|(pin, wave)| {
                let points = pwl_vector(&wave.points());
                format!("v{0} {0} 0 pwl({1})\n", pin.to_lowercase(), points.trim_start_matches('[').trim_end_matches(']').trim())
            })
            .collect()
    }

    /// The transient of one event and the windows it is measured over.
    pub fn event_job(&self, label: &str, event: &Event) -> Result<Job> {
        let (waves, end) = self.waves(&event.state, Some(event))?;
        let times = EventTimes::new(end, event);
        // steps of a hundredth of the ramp: at a tenth, 5 fF from VDD to the
        // input came out 0.8 % over its C V^2, from the ramp's corners
        let step = (ramp_time(event.slew) / 100.0).clamp(1e-12, 20e-12);
        let mut measures = vec![
            format!("meas tran quiet integ i(vvdd) from={} to={}", num(times.quiet.0), num(times.quiet.1)),
            format!("meas tran drawn integ i(vvdd) from={} to={}", num(times.window.0), num(times.window.1)),
        ];
        let mut expect = vec!["quiet".to_string(), "drawn".to_string()];
        for (index, (pin, _)) in self.model.outputs.iter().enumerate() {
            let pin = pin.to_lowercase();
            measures.push(format!("meas tran before_{index} find v({pin}) at={}", num(times.quiet.1)));
            measures.push(format!("meas tran after_{index} find v({pin}) at={}", num(times.window.1 - 5e-12)));
            measures.push(format!("meas tran high_{index} max v({pin}) from={} to={}", num(times.window.0), num(times.window.1)));
            measures.push(format!("meas tran low_{index} min v({pin}) from={} to={}", num(times.window.0), num(times.window.1)));
            for name in ["before", "after", "high", "low"] {
                expect.push(format!("{name}_{index}"));
            }
        }
        let mut values = self.common();
        values.push(("procedure", label.to_string()));
        values.push(("sources", self.sources(&waves)));
        values.push(("loads", self.loads(event.load)));
        values.push(("tstep", num(step)));
        values.push(("tstop", num(times.window.1 + 20e-12)));
        values.push(("tmax", num(step)));
        values.push(("measures", measures.join("\n")));
        Ok(Job {
            label: format!("power {label} {} {}", self.model.cell, self.corner.name),
            deck: render(&self.template("power_transient.sp")?, &values)?,
            may_fail: vec![],
            expect,
        })
    }

    /// Supply energy of the event less the static power over its window and
    /// the C V^2 of each output that rises into its load. The outputs must
    /// stand where the model puts them before and after the edge, and an
    /// event that moves no output must leave them still throughout.
    pub fn event_energy(&self, event: &Event, log: &Log) -> Result<f64> {
        let vdd = self.corner.vdd;
        let get = |name: &str| log.get(name).ok_or_else(|| anyhow!("{name} is missing from the log"));
        let after = self.model.after_edge(&event.state, event.pin, event.rise)?;
        let before_levels = self.model.output_levels(&event.state)?;
        let after_levels = self.model.output_levels(&after)?;
        let quiet_event = before_levels == after_levels;
        let mut rising = 0;
        for (index, (pin, _)) in self.model.outputs.iter().enumerate() {
            for (name, expected) in [("before", before_levels[index]), ("after", after_levels[index])] {
                let measured = on_rail(get(&format!("{name}_{index}"))?, vdd);
                if measured != Some(expected) {
                    bail!("{pin} is {} {name} the edge where the model has {}", level_name(measured), expected as u8);
                }
            }
            if quiet_event && get(&format!("high_{index}"))? - get(&format!("low_{index}"))? > RAIL * vdd {
                bail!("{pin} moved during an edge that must leave it still");
            }
            if !before_levels[index] && after_levels[index] {
                rising += 1;
            }
        }
        let (_, end) = self.waves(&event.state, Some(event))?;
        let times = EventTimes::new(end, event);
        let leakage = vdd * -get("quiet")? / (times.quiet.1 - times.quiet.0);
        let window = times.window.1 - times.window.0;
        Ok(vdd * -get("drawn")? - leakage * window - rising as f64 * event.load * vdd * vdd)
    }

    /// A transient that sets the state and reads every internal node and
    /// output at its end.
    pub fn state_job(&self, state: &State) -> Result<Job> {
        let (waves, end) = self.waves(state, None)?;
        let stop = end + HOLD;
        let mut measures = Vec::new();
        let mut expect = Vec::new();
        for (index, node) in self.nodes.iter().enumerate() {
            measures.push(format!("meas tran node_{index} find v(xdut.{node}) at={}", num(stop - 5e-12)));
            expect.push(format!("node_{index}"));
        }
        for (index, (pin, _)) in self.model.outputs.iter().enumerate() {
            measures.push(format!("meas tran output_{index} find v({}) at={}", pin.to_lowercase(), num(stop - 5e-12)));
            expect.push(format!("output_{index}"));
        }
        let mut values = self.common();
        values.push(("procedure", format!("state {}", self.model.describe(state))));
        values.push(("sources", self.sources(&waves)));
        values.push(("loads", self.loads(QUIET_LOAD)));
        values.push(("tstep", num(10e-12)));
        values.push(("tstop", num(stop)));
        values.push(("tmax", num(10e-12)));
        values.push(("measures", measures.join("\n")));
        Ok(Job {
            label: format!("power state {} {} {}", self.model.describe(state), self.model.cell, self.corner.name),
            deck: render(&self.template("power_transient.sp")?, &values)?,
            may_fail: vec![],
            expect,
        })
    }

    /// The operating point of the state, its storage nodes started from the
    /// end of the state's transient.
    pub fn leakage_job(&self, state: &State, transient: &Log) -> Result<Job> {
        let vdd = self.corner.vdd;
        let mut nodeset = String::new();
        for (index, node) in self.nodes.iter().enumerate() {
            let value = transient.get(&format!("node_{index}")).ok_or_else(|| anyhow!("node_{index} is missing from the state's log"))?;
            let _ = writeln!(nodeset, ".nodeset v(xdut.{node})={}", num(value));
        }
        for (index, (pin, _)) in self.model.outputs.iter().enumerate() {
            let value = transient.get(&format!("output_{index}")).ok_or_else(|| anyhow!("output_{index} is missing from the state's log"))?;
            let _ = writeln!(nodeset, ".nodeset v({})={}", pin.to_lowercase(), num(value));
        }
        let sources: String = self
            .model
            .inputs
            .iter()
            .zip(&state.inputs)
            .map(|(pin, high)| format!("v{0} {0} 0 {1}\n", pin.to_lowercase(), num(if *high { vdd } else { 0.0 })))
            .collect();
        let mut prints = vec!["echo \"supply = $&i(vvdd)\"".to_string()];
        let mut expect = vec!["supply".to_string()];
        for (index, pin) in self.model.inputs.iter().enumerate() {
            prints.push(format!("echo \"input_{index} = $&i(v{})\"", pin.to_lowercase()));
            expect.push(format!("input_{index}"));
        }
        for (index, (pin, _)) in self.model.outputs.iter().enumerate() {
            prints.push(format!("echo \"level_{index} = $&v({})\"", pin.to_lowercase()));
            expect.push(format!("level_{index}"));
        }
        let mut values = self.common();
        values.push(("state", self.model.describe(state)));
        values.push(("sources", sources));
        values.push(("loads", self.loads(QUIET_LOAD)));
        values.push(("nodeset", nodeset));
        values.push(("prints", prints.join("\n")));
        Ok(Job {
            label: format!("power leakage {} {} {}", self.model.describe(state), self.model.cell, self.corner.name),
            deck: render(&self.template("power_leakage.sp")?, &values)?,
            may_fail: vec![],
            expect,
        })
    }

    /// Power from the supply and from every input held high, after the
    /// outputs were found where the state puts them.
    pub fn static_power(&self, state: &State, log: &Log) -> Result<f64> {
        let vdd = self.corner.vdd;
        let get = |name: &str| log.get(name).ok_or_else(|| anyhow!("{name} is missing from the log"));
        let levels = self.model.output_levels(state)?;
        for (index, (pin, _)) in self.model.outputs.iter().enumerate() {
            let measured = on_rail(get(&format!("level_{index}"))?, vdd);
            if measured != Some(levels[index]) {
                bail!("the operating point has {pin} {} where the state needs {}", level_name(measured), levels[index] as u8);
            }
        }
        let mut power = -vdd * get("supply")?;
        for (index, high) in state.inputs.iter().enumerate() {
            if *high {
                power -= vdd * get(&format!("input_{index}"))?;
            }
        }
        Ok(power)
    }

    /// The first settable state, in the model's order, that the `when` allows.
    pub fn leakage_state(&self, when: &Expr) -> Result<State> {
        for state in self.model.all_states() {
            if self.settable(&state) && self.model.holds(when, &state)? {
                return Ok(state);
            }
        }
        bail!("no settable state of {} meets the when", self.model.cell)
    }

    /// The first settable state, in the model's order, from which `pin`
    /// can move to `rise` with the `when` holding and every output still.
    pub fn input_state(&self, pin: &str, rise: bool, when: &Expr) -> Result<State> {
        self.find_input_state(pin, rise, when)?
            .ok_or_else(|| anyhow!("no settable state lets {pin} {} with the when holding and every output still", if rise { "rise" } else { "fall" }))
    }

    /// As `input_state`, with None where the model has no such state.
    pub fn find_input_state(&self, pin: &str, rise: bool, when: &Expr) -> Result<Option<State>> {
        if when.pins().contains(pin) {
            bail!("the when of {pin} names {pin} itself");
        }
        let index = self.model.input_index(pin)?;
        for state in self.model.all_states() {
            if state.inputs[index] == rise || !self.settable(&state) || !self.model.holds(when, &state)? {
                continue;
            }
            let after = self.model.after_edge(&state, index, rise)?;
            if self.model.output_levels(&after)? == self.model.output_levels(&state)? {
                return Ok(Some(state));
            }
        }
        Ok(None)
    }

    /// The settable state from which the edge of `related` moves `output`
    /// to `rise`; of several, the one whose edge changes the fewest other
    /// outputs and stored bits, then the first in the model's order.
    pub fn output_state(&self, output: &str, related: &str, related_rise: bool, rise: bool, when: Option<&Expr>) -> Result<State> {
        self.find_output_state(output, related, related_rise, rise, when)?.ok_or_else(|| {
            anyhow!("no settable state lets a {} edge of {related} move {output} {}", if related_rise { "rising" } else { "falling" }, if rise { "up" } else { "down" })
        })
    }

    /// As `output_state`, with None where the model has no such state.
    pub fn find_output_state(&self, output: &str, related: &str, related_rise: bool, rise: bool, when: Option<&Expr>) -> Result<Option<State>> {
        let index = self.model.input_index(related)?;
        let mut best: Option<(usize, State)> = None;
        for state in self.model.all_states() {
            if state.inputs[index] == related_rise || !self.settable(&state) {
                continue;
            }
            if let Some(when) = when {
                if !self.model.holds(when, &state)? {
                    continue;
                }
            }
            let after = self.model.after_edge(&state, index, related_rise)?;
            if self.model.output(&state, output)? == rise || self.model.output(&after, output)? != rise {
                continue;
            }
            let before_levels = self.model.output_levels(&state)?;
            let after_levels = self.model.output_levels(&after)?;
            let changes = before_levels.iter().zip(&after_levels).filter(|(a, b)| a != b).count() + (state.stored != after.stored) as usize;
            if best.as_ref().map_or(true, |(fewest, _)| changes < *fewest) {
                best = Some((changes, state));
            }
        }
        Ok(best.map(|(_, state)| state))
    }
}

struct EventTimes {
    quiet: (f64, f64),
    window: (f64, f64),
}

impl EventTimes {
    fn new(end: f64, event: &Event) -> EventTimes {
        let start = end + HOLD;
        let ramp = ramp_time(event.slew);
        // an output edge into the largest load takes about 5 ns to settle
        let settle = 1.5e-9 + 20e3 * event.load;
        EventTimes { quiet: (start - QUIET - 10e-12, start - 10e-12), window: (start - 10e-12, start + ramp + settle) }
    }
}

/// The greatest simulated energy of an edge over the `when` groups of an
/// input pin, and how many there are.
pub fn greatest_when(rows: &[Row], pin: &str, edge: &str) -> Result<(f64, usize)> {
    let prefix = format!("{pin} when ");
    let mut greatest: Option<f64> = None;
    let mut count = 0;
    for row in rows.iter().filter(|r| !r.leakage && r.group.starts_with(&prefix) && r.edge == edge) {
        let value = row.simulated.ok_or_else(|| anyhow!("{} {edge} was not simulated", row.group))?;
        greatest = Some(greatest.map_or(value, |g: f64| g.max(value)));
        count += 1;
    }
    Ok((greatest.ok_or_else(|| anyhow!("a default group with no when group beside it"))?, count))
}

/// One compared figure of the report.
#[derive(Clone, Debug)]
pub struct Row {
    pub cell: String,
    /// pin and group: `CLK when (!D * RESET_B * !Q * Q_N)`, `Q from CLK`, a leakage `when`
    pub group: String,
    pub edge: &'static str,
    pub point: String,
    pub state: String,
    pub table: f64,
    pub simulated: Option<f64>,
    pub problem: Option<String>,
    /// for energies: whether a swap of the group's rise and fall tables would fail
    pub swap: Option<bool>,
    pub leakage: bool,
    /// a scalar 0 where the state model has no edge that draws energy
    pub no_event: bool,
}

impl Row {
    pub fn passes(&self) -> bool {
        if self.no_event {
            return self.problem.is_none() && self.table == 0.0;
        }
        match (self.simulated, &self.problem) {
            (Some(simulated), None) => {
                if self.leakage {
                    leakage_within(self.table, simulated)
                } else {
                    energy_within(self.table, simulated)
                }
            }
            _ => false,
        }
    }

    /// Whether `value` would pass in place of the table, where the row was compared.
    fn accepts(&self, value: f64) -> Option<bool> {
        if self.problem.is_some() {
            return None;
        }
        if self.no_event {
            return Some(value == 0.0);
        }
        self.simulated.map(|simulated| energy_within(value, simulated))
    }

    fn error_pct(&self) -> Option<f64> {
        self.simulated.map(|s| 100.0 * (self.table - s) / s.abs())
    }
}

/// A row for a group that should be there and is not.
fn missing(cell: &str, problem: &str, leakage: bool) -> Row {
    Row {
        cell: cell.to_string(),
        group: problem.to_string(),
        edge: "",
        point: String::new(),
        state: String::new(),
        table: f64::NAN,
        simulated: None,
        problem: Some(problem.to_string()),
        swap: None,
        leakage,
        no_event: false,
    }
}

/// A grid point of a power table and the values of both tables there. A
/// scalar table gives its one value, and the point comes from the other.
struct Point {
    slew: Option<f64>,
    load: Option<f64>,
    rise: f64,
    fall: f64,
    rise_scalar: bool,
    fall_scalar: bool,
}

fn template_axes(library: &Group, table: &Group) -> Result<Vec<String>> {
    let name = table.args.first().ok_or_else(|| anyhow!("{} names no template", table.kind))?;
    let template = library
        .groups
        .iter()
        .find(|g| g.kind.ends_with("_template") && g.args.first() == Some(name))
        .ok_or_else(|| anyhow!("template {name} is missing"))?;
    let mut axes = Vec::new();
    for variable in ["variable_1", "variable_2"] {
        if let Some(value) = template.attribute(variable) {
            axes.push(value.to_string());
        }
    }
    Ok(axes)
}

/// The value of a table under the predefined `scalar` template, in J.
fn scalar_value(table: &Group) -> Result<Option<f64>> {
    if table.args != ["scalar"] {
        return Ok(None);
    }
    match table.complex("values") {
        Some([one]) => Ok(Some(one.trim().parse::<f64>().map_err(|_| anyhow!("the scalar {} holds {one:?}", table.kind))? * 1e-12)),
        _ => bail!("the scalar {} must hold exactly one value", table.kind),
    }
}

/// The middle grid point of the rise table, in s and F, with both tables'
/// values there in J. The fall table must share its index.
fn middle_point(library: &Group, group: &Group) -> Result<Point> {
    let rise_group = group.children("rise_power").next().ok_or_else(|| anyhow!("rise_power is missing"))?;
    let fall_group = group.children("fall_power").next().ok_or_else(|| anyhow!("fall_power is missing"))?;
    let rise_scalar = scalar_value(rise_group)?;
    let fall_scalar = scalar_value(fall_group)?;
    let tables: Vec<&Group> = [(rise_group, rise_scalar), (fall_group, fall_scalar)].into_iter().filter(|(_, v)| v.is_none()).map(|(g, _)| g).collect();
    let Some(first) = tables.first() else {
        let (Some(rise), Some(fall)) = (rise_scalar, fall_scalar) else {
            bail!("a power group without tables must hold a scalar on each edge");
        };
        return Ok(Point { slew: None, load: None, rise, fall, rise_scalar: true, fall_scalar: true });
    };
    let axes = template_axes(library, first)?;
    if tables.len() == 2 && axes != template_axes(library, fall_group)? {
        bail!("rise_power and fall_power have different templates");
    }
    let two_axes = match axes.iter().map(String::as_str).collect::<Vec<_>>().as_slice() {
        ["input_transition_time"] => false,
        ["input_transition_time", "total_output_net_capacitance"] => true,
        other => bail!("power table axes {other:?} are not handled"),
    };
    let read: Vec<Table> = tables.iter().map(|t| t.table()).collect::<Result<_>>()?;
    if read.len() == 2 && (read[0].index_1 != read[1].index_1 || (two_axes && read[0].index_2 != read[1].index_2)) {
        bail!("rise_power and fall_power have different indices");
    }
    let i = read[0].index_1.len() / 2;
    let j = if two_axes { read[0].index_2.len() / 2 } else { 0 };
    let mut values = read.iter().map(|t| t.values[i][j] * 1e-12);
    let rise = match rise_scalar {
        Some(value) => value,
        None => values.next().ok_or_else(|| anyhow!("rise_power was not read"))?,
    };
    let fall = match fall_scalar {
        Some(value) => value,
        None => values.next().ok_or_else(|| anyhow!("fall_power was not read"))?,
    };
    Ok(Point {
        slew: Some(read[0].index_1[i] * 1e-9),
        load: two_axes.then(|| read[0].index_2[j] * 1e-12),
        rise,
        fall,
        rise_scalar: rise_scalar.is_some(),
        fall_scalar: fall_scalar.is_some(),
    })
}

/// The edge of `related` that moves `pin`, from the pin's timing group.
fn related_edge(pin: &Group, related: &str, output_rise: bool) -> Result<bool> {
    for timing in pin.children("timing").filter(|t| t.attribute("related_pin") == Some(related)) {
        match (timing.attribute("timing_type"), timing.attribute("timing_sense")) {
            (Some("rising_edge"), _) => return Ok(true),
            (Some("falling_edge"), _) => return Ok(false),
            (None | Some("combinational" | "clear" | "preset"), Some("positive_unate")) => return Ok(output_rise),
            (None | Some("combinational" | "clear" | "preset"), Some("negative_unate")) => return Ok(!output_rise),
            _ => {}
        }
    }
    bail!("no edge or unate timing group of {} from {related} gives the edge", pin.args.first().map(String::as_str).unwrap_or("?"))
}

/// What one power group asks for: the events to simulate for its rise and
/// fall tables.
struct Planned {
    row: usize,
    event: Event,
}

fn check_units(library: &Group) -> Result<()> {
    let unit = |name: &str| library.attribute(name).ok_or_else(|| anyhow!("the library has no {name}"));
    if unit("leakage_power_unit")? != "1pW" || unit("voltage_unit")? != "1V" || unit("time_unit")? != "1ns" {
        bail!("the check reads leakage in 1pW, voltage in 1V and time in 1ns");
    }
    if library.complex("capacitive_load_unit").map(|v| v.join(",")) != Some("1,pf".to_string()) {
        bail!("the check reads capacitance in 1pf, and energy in pJ");
    }
    Ok(())
}

/// Every internal_power and leakage_power group of one cell against fresh runs.
pub fn check_cell(kit: &Kit, corner: &Corner, pool: &Pool, root: &Path, library: &Group) -> Result<Vec<Row>> {
    check_units(library)?;
    let mut cells = library.children("cell");
    let cell = cells.next().ok_or_else(|| anyhow!("the library holds no cell"))?;
    if cells.next().is_some() {
        bail!("the check reads one cell a file");
    }
    let context = Context::new(kit, corner, root, cell)?;
    let name = context.model.cell.clone();
    let mut rows = Vec::new();
    let mut planned = Vec::new();
    let mut defaults = Vec::new();

    // internal energy
    for pin in cell.children("pin") {
        let pin_name = pin.args.first().cloned().unwrap_or_default();
        let is_input = pin.attribute("direction") == Some("input");
        if pin.attribute("direction") != Some("internal") && pin.children("internal_power").next().is_none() {
            rows.push(missing(&name, &format!("{pin_name} has no internal_power group"), false));
        }
        for group in pin.children("internal_power") {
            let when_text = group.attribute("when");
            let related = group.attribute("related_pin");
            let label = match (is_input, when_text, related) {
                (true, Some(w), _) => format!("{pin_name} when {w}"),
                (true, None, _) => format!("{pin_name} default"),
                (false, Some(w), Some(r)) => format!("{pin_name} from {r} when {w}"),
                (false, None, Some(r)) => format!("{pin_name} from {r}"),
                (false, _, None) => format!("{pin_name} with no related_pin"),
            };
            let blank = |edge: &'static str, table: f64, point: String, problem: String| Row {
                cell: name.clone(),
                group: label.clone(),
                edge,
                point,
                state: String::new(),
                table,
                simulated: None,
                problem: Some(problem),
                swap: None,
                leakage: false,
                no_event: false,
            };
            let point = match middle_point(library, group) {
                Ok(point) => point,
                Err(e) => {
                    rows.push(blank("rise", f64::NAN, String::new(), format!("{e:#}")));
                    continue;
                }
            };
            let point_text = match (point.slew, point.load) {
                (Some(slew), Some(load)) => format!("{:.4} ns {:.4} pF", slew * 1e9, load * 1e12),
                (Some(slew), None) => format!("{:.4} ns", slew * 1e9),
                (None, _) => "scalar".to_string(),
            };
            let first_row = rows.len();
            if is_input && when_text.is_none() {
                for (edge, table) in [("rise", point.rise), ("fall", point.fall)] {
                    rows.push(blank(edge, table, point_text.clone(), String::new()));
                }
                defaults.push((first_row, pin_name.clone()));
                continue;
            }
            for (rise, table, scalar) in [(true, point.rise, point.rise_scalar), (false, point.fall, point.fall_scalar)] {
                let edge = if rise { "rise" } else { "fall" };
                let chosen = (|| -> Result<(usize, bool, Option<State>)> {
                    let when = when_text.map(Expr::parse).transpose().context("the when does not parse")?;
                    if is_input {
                        let when = when.as_ref().ok_or_else(|| anyhow!("no when"))?;
                        Ok((context.model.input_index(&pin_name)?, rise, context.find_input_state(&pin_name, rise, when)?))
                    } else {
                        let related = related.ok_or_else(|| anyhow!("an output's group needs a related_pin"))?;
                        let related_rise = related_edge(pin, related, rise)?;
                        let state = context.find_output_state(&pin_name, related, related_rise, rise, when.as_ref())?;
                        Ok((context.model.input_index(related)?, related_rise, state))
                    }
                })();
                let mut row = blank(edge, table, point_text.clone(), String::new());
                row.problem = None;
                match (chosen, scalar, point.slew) {
                    (Err(e), _, _) => row.problem = Some(format!("{e:#}")),
                    // a scalar stands for an edge that draws no energy of its own
                    (Ok((_, _, None)), true, _) => {
                        row.no_event = true;
                        row.state = if is_input { "no state leaves every output still".into() } else { format!("no state moves {pin_name} {}", if rise { "up" } else { "down" }) };
                    }
                    (Ok((_, _, Some(state))), true, _) => {
                        row.state = context.model.describe(&state);
                        row.problem = Some("a scalar where the model has an edge that draws energy".into());
                    }
                    (Ok((_, _, None)), false, _) => {
                        row.problem = Some(match (is_input, related) {
                            (true, _) => format!("no settable state lets {pin_name} {edge} with the when holding and every output still"),
                            (false, related) => format!("no settable state lets {} move {pin_name} {}", related.unwrap_or("?"), if rise { "up" } else { "down" }),
                        })
                    }
                    (Ok((pin_index, edge_rise, Some(state))), false, Some(slew)) => {
                        row.state = context.model.describe(&state);
                        let event = Event { pin: pin_index, rise: edge_rise, slew, load: point.load.unwrap_or(QUIET_LOAD), state };
                        planned.push(Planned { row: rows.len(), event });
                    }
                    (Ok(_), false, None) => row.problem = Some("a table without a point".into()),
                }
                rows.push(row);
            }
        }
    }
    let jobs = planned
        .iter()
        .map(|p| context.event_job(&format!("{} {}", rows[p.row].group, rows[p.row].edge), &p.event))
        .collect::<Result<Vec<_>>>()?;
    for (plan, log) in planned.iter().zip(pool.run(&jobs)) {
        let row = &mut rows[plan.row];
        match log.and_then(|log| context.event_energy(&plan.event, &log)) {
            Ok(energy) => row.simulated = Some(energy),
            Err(e) => row.problem = Some(format!("{e:#}")),
        }
    }

    // swaps: the rise table's value against the fall run and the other way
    let mut index = 0;
    while index + 1 < rows.len() {
        let (a, b) = (&rows[index], &rows[index + 1]);
        if a.group == b.group && a.edge == "rise" && b.edge == "fall" {
            let caught = match (a.accepts(b.table), b.accepts(a.table)) {
                _ if a.no_event && b.no_event => None,
                (Some(rise), Some(fall)) => Some(!rise || !fall),
                _ => None,
            };
            rows[index].swap = caught;
            rows[index + 1].swap = caught;
            index += 2;
        } else {
            index += 1;
        }
    }

    // a default group of an input must equal the greatest of the pin's when groups, edge by edge
    for (first, pin) in defaults {
        for offset in 0..2 {
            let edge = rows[first + offset].edge;
            let found = greatest_when(&rows, &pin, edge);
            let row = &mut rows[first + offset];
            match found {
                Ok((value, count)) => {
                    row.simulated = Some(value);
                    row.problem = None;
                    row.state = format!("greatest of {count} when groups");
                }
                Err(e) => row.problem = Some(format!("{e:#}")),
            }
        }
    }

    // leakage
    let mut states = Vec::new();
    for group in cell.children("leakage_power") {
        let table = group.attribute("value").map(|v| v.parse::<f64>().map(|v| v * 1e-12));
        let when_text = group.attribute("when").unwrap_or("");
        let mut row = Row {
            cell: name.clone(),
            group: format!("leakage when {when_text}"),
            edge: "",
            point: String::new(),
            state: String::new(),
            table: f64::NAN,
            simulated: None,
            problem: None,
            swap: None,
            leakage: true,
            no_event: false,
        };
        let chosen = (|| -> Result<State> {
            row.table = table.ok_or_else(|| anyhow!("no value"))?.map_err(|_| anyhow!("the value is not a number"))?;
            let when = group.attribute("when").ok_or_else(|| anyhow!("a leakage group without when is not checked"))?;
            context.leakage_state(&Expr::parse(when).context("the when does not parse")?)
        })();
        match chosen {
            Ok(state) => {
                row.state = context.model.describe(&state);
                states.push((rows.len(), state));
            }
            Err(e) => row.problem = Some(format!("{e:#}")),
        }
        rows.push(row);
    }
    if cell.children("leakage_power").next().is_none() {
        rows.push(missing(&name, "the cell has no leakage_power group", true));
    }
    let transients = states.iter().map(|(_, s)| context.state_job(s)).collect::<Result<Vec<_>>>()?;
    let logs = pool.run(&transients);
    let mut operating = Vec::new();
    for ((row, state), log) in states.iter().zip(logs) {
        match log.and_then(|log| context.leakage_job(state, &log)) {
            Ok(job) => operating.push((*row, state, job)),
            Err(e) => rows[*row].problem = Some(format!("{e:#}")),
        }
    }
    let jobs: Vec<Job> = operating.iter().map(|(_, _, job)| job.clone()).collect();
    for ((row, state, _), log) in operating.iter().zip(pool.run(&jobs)) {
        match log.and_then(|log| context.static_power(state, &log)) {
            Ok(power) => rows[*row].simulated = Some(power),
            Err(e) => rows[*row].problem = Some(format!("{e:#}")),
        }
    }

    // the cell's figure is the mean of its states
    let mut row = missing(&name, "cell_leakage_power, mean of the when states", true);
    let states: Vec<&Row> = rows.iter().filter(|r| r.leakage && r.group.starts_with("leakage when ")).collect();
    match (cell.attribute("cell_leakage_power").map(str::parse::<f64>), states.iter().map(|r| r.simulated).collect::<Option<Vec<f64>>>()) {
        (Some(Ok(value)), Some(simulated)) if !simulated.is_empty() => {
            row.table = value * 1e-12;
            row.simulated = Some(simulated.iter().sum::<f64>() / simulated.len() as f64);
            row.problem = None;
        }
        (Some(Ok(value)), _) => {
            row.table = value * 1e-12;
            row.problem = Some("a when state was not simulated".into());
        }
        _ => row.problem = Some("cell_leakage_power is missing or not a number".into()),
    }
    rows.push(row);
    Ok(rows)
}

pub fn report(rows: &[Row], command: &str, corner: &Corner, checked: &[(String, String)]) -> (String, bool) {
    let mut text = super::header(command, corner, checked);
    let _ = writeln!(
        text,
        "# internal energy at the middle grid point of each table, rise and fall apart: {ENERGY_PCT} % of ngspice or {:.1} fJ, whichever is larger",
        ENERGY_FLOOR * 1e15
    );
    let _ = writeln!(text, "# a default group of an input pin must equal, edge by edge, the greatest of the pin's when groups");
    let _ = writeln!(text, "# a scalar 0 passes only where the state model has no such edge that draws energy of its own (an input edge that leaves every output still, an output edge from its related pin)");
    let _ = writeln!(text, "# every output carries the table's load ({} fF where the table has no load axis); states are set by input edges from all inputs low", QUIET_LOAD * 1e15);
    let _ = writeln!(text, "# leakage by a DC operating point of each when state, storage nodes set from a transient: {LEAKAGE_PCT} %");
    let _ = writeln!(text, "\ninternal energy");
    let _ = writeln!(text, "{:<15} {:<40} {:<4} {:<19} {:>9} {:>10} {:>8} {:<7} state", "cell", "group", "edge", "point", "table fJ", "ngspice fJ", "error %", "verdict");
    let mut pass = true;
    let mut problems = Vec::new();
    for row in rows.iter().filter(|r| !r.leakage) {
        pass &= row.passes();
        let verdict = if row.passes() { "pass" } else { "FAIL" };
        let _ = writeln!(
            text,
            "{:<15} {:<40} {:<4} {:<19} {:>9.4} {:>10} {:>8} {:<7} {}",
            row.cell,
            row.group,
            row.edge,
            row.point,
            row.table * 1e15,
            if row.no_event { "no edge".to_string() } else { row.simulated.map_or("-".to_string(), |s| format!("{:.4}", s * 1e15)) },
            row.error_pct().map_or("-".to_string(), |e| format!("{e:+.2}")),
            verdict,
            row.state
        );
        if let Some(problem) = &row.problem {
            problems.push(format!("{} {} {}: {problem}", row.cell, row.group, row.edge));
        }
    }
    let _ = writeln!(text, "\nleakage");
    let _ = writeln!(text, "{:<15} {:<40} {:>10} {:>10} {:>8} {:<7} state", "cell", "group", "table pW", "ngspice pW", "error %", "verdict");
    for row in rows.iter().filter(|r| r.leakage) {
        pass &= row.passes();
        let verdict = if row.passes() { "pass" } else { "FAIL" };
        let _ = writeln!(
            text,
            "{:<15} {:<40} {:>10.1} {:>10} {:>8} {:<7} {}",
            row.cell,
            row.group,
            row.table * 1e12,
            row.simulated.map_or("-".to_string(), |s| format!("{:.1}", s * 1e12)),
            row.error_pct().map_or("-".to_string(), |e| format!("{e:+.2}")),
            verdict,
            row.state
        );
        if let Some(problem) = &row.problem {
            problems.push(format!("{} {}: {problem}", row.cell, row.group));
        }
    }
    if !problems.is_empty() {
        let _ = writeln!(text, "\nnot compared:");
        for problem in &problems {
            let _ = writeln!(text, "  {problem}");
        }
    }
    let _ = writeln!(text, "\nrise and fall of each group at its point (a swap fails where either table leaves the bound of the other edge's run)");
    let mut misses = Vec::new();
    for pair in rows.windows(2) {
        let (rise, fall) = (&pair[0], &pair[1]);
        if rise.leakage || rise.group != fall.group || rise.edge != "rise" || fall.edge != "fall" {
            continue;
        }
        if rise.no_event && fall.no_event {
            let _ = writeln!(text, "  {:<15} {:<40} no edge on either side", rise.cell, rise.group);
            continue;
        }
        let apart = 100.0 * (rise.table - fall.table).abs() / (0.5 * (rise.table.abs() + fall.table.abs()));
        let verdict = match rise.swap {
            Some(true) => "a swap fails",
            Some(false) => {
                misses.push(format!("{} {}", rise.cell, rise.group));
                "a swap PASSES"
            }
            None => "not compared",
        };
        let _ = writeln!(text, "  {:<15} {:<40} apart by {apart:6.1} %  {verdict}", rise.cell, rise.group);
    }
    let _ = writeln!(text, "groups whose rise and fall lie too close for a swap to fail: {}", if misses.is_empty() { "none".to_string() } else { misses.join(", ") });
    let (verdict, whole) = super::verdict(Kind::Power, rows.len(), rows.iter().filter(|r| r.passes()).count());
    text += &verdict;
    (text, pass && whole)
}

pub fn run(kit: &Kit, corner_file: &Path, lib: &Path, cells: &Path, report_path: Option<&Path>, build: &Path, jobs: Option<usize>) -> Result<()> {
    let corner = Corner::load(corner_file, kit)?;
    let names = read_cell_list(cells, &crate::description::known(Path::new("."))?, &kit.subcircuits()?)?;
    let mut checked = Vec::new();
    let files = super::read_cells(&lib.join(&corner.name), &names, &corner, &mut checked)?;
    let workers = crate::pool::workers(jobs)?;
    let pool = Pool::new(PoolConfig::new(build, workers, Duration::from_secs(1800)))?;
    let mut rows = Vec::new();
    for (name, path, text) in &files {
        let library = liberty::read(text).with_context(|| format!("reading {}", path.display()))?;
        rows.extend(check_cell(kit, &corner, &pool, Path::new("."), &library).with_context(|| format!("power of {name}"))?);
    }
    let (text, pass) = report(&rows, &crate::report::command_line(), &corner, &checked);
    crate::report::publish(&text, report_path)?;
    if !pass {
        bail!("a power figure misses its bound or could not be compared");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_energy_bound_is_a_share_or_the_floor() {
        let bound = ENERGY_PCT / 100.0;
        let value = 10e-15;
        assert!(energy_within(value * (1.0 + bound * 0.99), value));
        assert!(!energy_within(value * (1.0 + bound * 1.01), value));
        assert!(energy_within(value * (1.0 - bound * 0.99), value));
        assert!(!energy_within(value * (1.0 - bound * 1.01), value));
        // near zero the floor holds, in both signs
        assert!(energy_within(0.099e-15, 0.0));
        assert!(!energy_within(0.101e-15, 0.0));
        assert!(!energy_within(-0.101e-15, 0.0));
        assert!(!energy_within(2e-15, -2e-15));
    }

    fn energy_row(group: &str, edge: &'static str, simulated: Option<f64>) -> Row {
        Row { cell: "c".into(), group: group.into(), edge, point: String::new(), state: String::new(), table: 0.0, simulated, problem: None, swap: None, leakage: false, no_event: false }
    }

    #[test]
    fn a_default_group_takes_the_greatest_when_group_in_either_order() {
        let small = energy_row("CLK when !D", "rise", Some(5e-15));
        let large = energy_row("CLK when D", "rise", Some(7e-15));
        let other_edge = energy_row("CLK when D", "fall", Some(9e-15));
        let other_pin = energy_row("D when CLK", "rise", Some(11e-15));
        for rows in [vec![small.clone(), large.clone(), other_edge.clone(), other_pin.clone()], vec![other_pin.clone(), large.clone(), small.clone(), other_edge.clone()]] {
            assert_eq!(greatest_when(&rows, "CLK", "rise").unwrap(), (7e-15, 2));
        }
        assert!(greatest_when(&[other_pin.clone()], "CLK", "rise").is_err());
        assert!(greatest_when(&[small, energy_row("CLK when D", "rise", None)], "CLK", "rise").is_err());
    }

    fn scalar(values: &str) -> Result<Option<f64>> {
        let text = format!("library (x) {{\n  cell (c) {{\n    rise_power (scalar) {{\n      values ({values});\n    }}\n  }}\n}}\n");
        let library = liberty::read(&text).unwrap();
        let cell = library.children("cell").next().unwrap();
        let value = scalar_value(cell.children("rise_power").next().unwrap());
        value
    }

    #[test]
    fn a_scalar_holds_one_number() {
        assert_eq!(scalar("\"0\"").unwrap(), Some(0.0));
        assert_eq!(scalar("\"2.5\"").unwrap(), Some(2.5e-12));
        assert!(scalar("\"none\"").is_err());
        assert!(scalar("\"1, 2\"").is_err());
    }

    // a scalar 0 passes only with no edge in the model, and never with a problem
    #[test]
    fn a_row_without_an_edge_passes_only_at_zero() {
        let mut row = energy_row("Q from RESET_B", "rise", None);
        row.no_event = true;
        assert!(row.passes());
        row.table = 0.01e-15;
        assert!(!row.passes());
        row.table = 0.0;
        row.problem = Some("the when does not parse".into());
        assert!(!row.passes());
    }

    // a group with one edge a scalar 0 fails when swapped, in both orders
    #[test]
    fn a_one_sided_group_fails_a_swap() {
        let mut zero = energy_row("Q from RESET_B", "rise", None);
        zero.no_event = true;
        let mut measured = energy_row("Q from RESET_B", "fall", Some(20e-15));
        measured.table = 20.1e-15;
        assert_eq!(zero.accepts(measured.table), Some(false));
        assert_eq!(measured.accepts(zero.table), Some(false));
        assert_eq!(measured.accepts(20.2e-15), Some(true));
        assert_eq!(zero.accepts(0.0), Some(true));
        measured.simulated = None;
        assert_eq!(measured.accepts(20e-15), None);
    }

    #[test]
    fn the_leakage_bound_is_a_share() {
        let bound = LEAKAGE_PCT / 100.0;
        assert!(leakage_within(2500e-12 * (1.0 + bound * 0.99), 2500e-12));
        assert!(!leakage_within(2500e-12 * (1.0 + bound * 1.01), 2500e-12));
        assert!(!leakage_within(2500e-12 * (1.0 - bound * 1.01), 2500e-12));
        assert!(!leakage_within(1250e-12, 2500e-12));
    }
}
