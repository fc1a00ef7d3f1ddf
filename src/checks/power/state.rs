use super::when::Expr;
use crate::liberty::Group;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, VecDeque};

/// How the one stored bit of a cell moves, as its Liberty describes it.
#[derive(Clone, Debug)]
pub enum Storage {
    /// `ff (IQ, IQN)`; `both` is the stored bit while clear and preset are
    /// asserted together, from clear_preset_var1 and clear_preset_var2
    FlipFlop { stored: String, inverse: String, clocked_on: Expr, next_state: Expr, clear: Option<Expr>, preset: Option<Expr>, both: Option<bool> },
    /// `latch (IQ, IQN)`: the stored bit follows `data_in` while `enable` holds
    Latch { stored: String, inverse: String, enable: Expr, data_in: Expr, clear: Option<Expr>, preset: Option<Expr> },
    /// `clock_gating_integrated_cell : "latch_posedge"`: the latch follows
    /// the enable while the clock is low. A `latch_posedge_precontrol` gate
    /// has a test pin, and its latch takes the enable or the test pin.
    LatchPosedge { stored: String, clock: String, enable: String, test: Option<String> },
}

#[derive(Clone, Debug)]
pub struct Model {
    pub cell: String,
    /// input pins in the order of the Liberty file
    pub inputs: Vec<String>,
    /// output pins and their functions of the inputs and the stored bit
    pub outputs: Vec<(String, Expr)>,
    pub storage: Storage,
}

/// Input levels and the stored bit.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct State {
    pub inputs: Vec<bool>,
    pub stored: bool,
}

/// The input edges, one pin at a time, that lead from all inputs low to a state.
pub type Path = Vec<(usize, bool)>;

fn quoted(group: &Group, name: &str) -> Result<Expr> {
    let text = group.attribute(name).ok_or_else(|| anyhow!("{} has no {name}", group.kind))?;
    Expr::parse(text).with_context(|| format!("{name} of {}", group.kind))
}

impl Model {
    pub fn from_liberty(cell: &Group) -> Result<Model> {
        let name = cell.args.first().cloned().unwrap_or_default();
        let mut inputs = Vec::new();
        let mut output_groups = Vec::new();
        for pin in cell.children("pin") {
            let pin_name = pin.args.first().cloned().ok_or_else(|| anyhow!("a pin of {name} has no name"))?;
            match pin.attribute("direction") {
                Some("input") => inputs.push(pin_name),
                Some("output") => output_groups.push((pin_name, pin)),
                Some("internal") => {}
                other => bail!("pin {pin_name} of {name} has direction {other:?}"),
            }
        }
        let storage = if let Some(ff) = cell.children("ff").next() {
            if ff.args.len() != 2 {
                bail!("the ff group of {name} does not name two variables");
            }
            let optional = |attribute: &str| ff.attribute(attribute).map(|_| quoted(ff, attribute)).transpose();
            let clear = optional("clear")?;
            let preset = optional("preset")?;
            let both = both_asserted(&name, ff, clear.is_some() && preset.is_some())?;
            Storage::FlipFlop {
                stored: ff.args[0].clone(),
                inverse: ff.args[1].clone(),
                clocked_on: quoted(ff, "clocked_on")?,
                next_state: quoted(ff, "next_state")?,
                clear,
                preset,
                both,
            }
        } else if let Some(latch) = cell.children("latch").next() {
            if latch.args.len() != 2 {
                bail!("the latch group of {name} does not name two variables");
            }
            let optional = |attribute: &str| latch.attribute(attribute).map(|_| quoted(latch, attribute)).transpose();
            Storage::Latch {
                stored: latch.args[0].clone(),
                inverse: latch.args[1].clone(),
                enable: quoted(latch, "enable")?,
                data_in: quoted(latch, "data_in")?,
                clear: optional("clear")?,
                preset: optional("preset")?,
            }
        } else if let Some(kind) = cell.attribute("clock_gating_integrated_cell") {
            let flagged = |flag: &str| -> Result<Option<String>> {
                let pins: Vec<&Group> = cell.children("pin").filter(|p| p.attribute(flag) == Some("true")).collect();
                match pins.as_slice() {
                    [] => Ok(None),
                    [pin] => Ok(pin.args.first().cloned()),
                    _ => bail!("{name} has {} pins with {flag}", pins.len()),
                }
            };
            let needed = |flag: &str| flagged(flag)?.ok_or_else(|| anyhow!("{name} has no pin with {flag}"));
            let test = match kind {
                "latch_posedge" => match flagged("clock_gate_test_pin")? {
                    None => None,
                    Some(pin) => bail!("{name} is a latch_posedge gate, but {pin} is flagged clock_gate_test_pin"),
                },
                "latch_posedge_precontrol" => Some(needed("clock_gate_test_pin")?),
                _ => bail!("{name}: no state model for clock gate {kind}"),
            };
            let stored = cell
                .children("pin")
                .find(|p| p.attribute("direction") == Some("internal"))
                .and_then(|p| p.attribute("internal_node").map(str::to_string))
                .ok_or_else(|| anyhow!("{name} has no internal node for its latch"))?;
            Storage::LatchPosedge { stored, clock: needed("clock_gate_clock_pin")?, enable: needed("clock_gate_enable_pin")?, test }
        } else {
            bail!("{name} has neither an ff nor a latch group nor a clock-gating latch, so no state model");
        };
        let mut outputs = Vec::new();
        for (pin_name, pin) in output_groups {
            let text =
                pin.attribute("function").or_else(|| pin.attribute("state_function")).ok_or_else(|| anyhow!("output {pin_name} of {name} has no function"))?;
            outputs.push((pin_name.clone(), Expr::parse(text).with_context(|| format!("function of {pin_name}"))?));
        }
        let model = Model { cell: name, inputs, outputs, storage };
        // every function must read only the inputs and the stored bit
        for (pin, function) in &model.outputs {
            function
                .eval(&|n| model.internal(&State { inputs: vec![false; model.inputs.len()], stored: false }, n))
                .with_context(|| format!("function of {pin}"))?;
        }
        for table in cell.children("statetable") {
            model.agrees_with(table).with_context(|| format!("statetable of {}", model.cell))?;
        }
        Ok(model)
    }

    /// A statetable of a clock gate must give the latch that its clock_gate
    /// pins describe, in every state. Overlapping rows must agree.
    fn agrees_with(&self, table: &Group) -> Result<()> {
        let Storage::LatchPosedge { stored, .. } = &self.storage else {
            bail!("a statetable is modelled only beside a clock-gating latch");
        };
        let [names, node] = &table.args[..] else { bail!("the statetable needs its input and node lists") };
        if node.trim() != stored {
            bail!("the statetable drives {node}, not the latch {stored}");
        }
        let columns = names.split_whitespace().map(|n| self.input_index(n)).collect::<Result<Vec<usize>>>()?;
        let text = table.attribute("table").ok_or_else(|| anyhow!("the statetable has no table"))?;
        let mut rows = Vec::new();
        for row in text.split(',') {
            let parts: Vec<&str> = row.split(':').map(str::trim).collect();
            let [levels, "-", next @ ("L" | "H" | "N")] = parts[..] else { bail!("row {row:?} is not a level row of the latch") };
            let levels: Vec<&str> = levels.split_whitespace().collect();
            if levels.len() != columns.len() || levels.iter().any(|l| !matches!(*l, "L" | "H" | "-")) {
                bail!("row {row:?} does not give a level for each of its {} inputs", columns.len());
            }
            rows.push((levels, next));
        }
        for state in self.all_states() {
            let covers = |levels: &[&str]| {
                levels.iter().zip(&columns).all(|(level, column)| match *level {
                    "L" => !state.inputs[*column],
                    "H" => state.inputs[*column],
                    _ => true,
                })
            };
            let mut found: Vec<bool> = rows
                .iter()
                .filter(|(levels, _)| covers(levels))
                .map(|(_, next)| match *next {
                    "L" => false,
                    "H" => true,
                    _ => state.stored,
                })
                .collect();
            found.dedup();
            let from_pins = self.next(&state.inputs, &state.inputs, Some(state.stored))?.ok_or_else(|| anyhow!("stored bit lost"))?;
            match found.as_slice() {
                [] => bail!("no row covers {}", self.describe(&state)),
                [next] if *next == from_pins => {}
                [next] => bail!("the table gives {stored}={} at {} where the clock_gate pins give {}", *next as u8, self.describe(&state), from_pins as u8),
                _ => bail!("rows disagree at {}", self.describe(&state)),
            }
        }
        Ok(())
    }

    pub fn input_index(&self, pin: &str) -> Result<usize> {
        self.inputs.iter().position(|p| p == pin).ok_or_else(|| anyhow!("{pin} is no input of {}", self.cell))
    }

    /// An input or the stored bit, by name.
    fn internal(&self, state: &State, name: &str) -> Option<bool> {
        if let Some(index) = self.inputs.iter().position(|p| p == name) {
            return Some(state.inputs[index]);
        }
        match &self.storage {
            Storage::FlipFlop { stored, inverse, .. } | Storage::Latch { stored, inverse, .. } => {
                if name == stored {
                    Some(state.stored)
                } else if name == inverse {
                    Some(!state.stored)
                } else {
                    None
                }
            }
            Storage::LatchPosedge { stored, .. } => (name == stored).then_some(state.stored),
        }
    }

    pub fn output_levels(&self, state: &State) -> Result<Vec<bool>> {
        self.outputs.iter().map(|(_, f)| f.eval(&|n| self.internal(state, n))).collect()
    }

    pub fn output(&self, state: &State, pin: &str) -> Result<bool> {
        let index = self.outputs.iter().position(|(p, _)| p == pin).ok_or_else(|| anyhow!("{pin} is no output of {}", self.cell))?;
        Ok(self.output_levels(state)?[index])
    }

    /// Whether a `when` holds in a state; it may name inputs and outputs.
    pub fn holds(&self, when: &Expr, state: &State) -> Result<bool> {
        let outputs = self.output_levels(state)?;
        when.eval(&|name| {
            if let Some(index) = self.outputs.iter().position(|(p, _)| p == name) {
                return Some(outputs[index]);
            }
            // an input, or an internal pin that names the stored bit (int_GATE)
            self.internal(state, name)
        })
    }

    /// The stored bit after the inputs moved from `before` to `after`, or
    /// None while it is still unknown.
    fn next(&self, before: &[bool], after: &[bool], stored: Option<bool>) -> Result<Option<bool>> {
        let level = |inputs: &[bool]| {
            let inputs = inputs.to_vec();
            move |name: &str| self.inputs.iter().position(|p| p == name).map(|i| inputs[i])
        };
        let forced = |clear: &Option<Expr>, preset: &Option<Expr>, both: Option<bool>| -> Result<Option<bool>> {
            let clear = match clear {
                Some(e) => e.eval(&level(after))?,
                None => false,
            };
            let preset = match preset {
                Some(e) => e.eval(&level(after))?,
                None => false,
            };
            if clear && preset {
                return match both {
                    Some(stored) => Ok(Some(stored)),
                    None => bail!("{}: clear and preset together are not modelled", self.cell),
                };
            }
            Ok((clear || preset).then_some(preset))
        };
        match &self.storage {
            Storage::FlipFlop { clocked_on, next_state, clear, preset, both, .. } => {
                if let Some(value) = forced(clear, preset, *both)? {
                    return Ok(Some(value));
                }
                if !clocked_on.eval(&level(before))? && clocked_on.eval(&level(after))? {
                    return Ok(Some(next_state.eval(&level(after))?));
                }
                Ok(stored)
            }
            Storage::Latch { enable, data_in, clear, preset, .. } => {
                if let Some(value) = forced(clear, preset, None)? {
                    return Ok(Some(value));
                }
                if enable.eval(&level(after))? {
                    return Ok(Some(data_in.eval(&level(after))?));
                }
                Ok(stored)
            }
            Storage::LatchPosedge { clock, enable, test, .. } => {
                let at = |pin: &str| -> Result<bool> { Ok(after[self.input_index(pin)?]) };
                if at(clock)? {
                    Ok(stored)
                } else {
                    let test = match test {
                        Some(pin) => at(pin)?,
                        None => false,
                    };
                    Ok(Some(at(enable)? || test))
                }
            }
        }
    }

    /// The state after one input edge.
    pub fn after_edge(&self, state: &State, pin: usize, level: bool) -> Result<State> {
        let mut inputs = state.inputs.clone();
        inputs[pin] = level;
        let stored = self.next(&state.inputs, &inputs, Some(state.stored))?.ok_or_else(|| anyhow!("stored bit lost"))?;
        Ok(State { inputs, stored })
    }

    /// The shortest edge sequence from all inputs low (where the stored bit
    /// must be set by a clear or a transparent latch) to every state it reaches.
    /// A flip-flop's asynchronous pins start asserted (low). A state holds
    /// the ones it has low asserted from the start, as the characteriser's
    /// decks hold them: the path releases the others, preset before clear,
    /// and then never moves a held pin. A clear released and asserted again
    /// 3 ns before the edge left sg13g2_sdfbbp_1 drawing a decaying tail
    /// (60 nA 1 ns after, 16 nA after 10 ns) that put SET_B's energy 2 %
    /// under the characterised one (design review row 61).
    pub fn paths(&self) -> Result<BTreeMap<State, Path>> {
        let asynchronous: Vec<usize> = match &self.storage {
            Storage::FlipFlop { clear, preset, .. } => {
                let mut pins = Vec::new();
                for expr in [preset, clear].into_iter().flatten() {
                    for pin in expr.pins() {
                        pins.push(self.input_index(&pin)?);
                    }
                }
                pins
            }
            _ => Vec::new(),
        };
        let mut out = BTreeMap::new();
        for mask in 0..1usize << asynchronous.len() {
            let held: Vec<usize> = asynchronous.iter().enumerate().filter(|(bit, _)| mask >> bit & 1 == 1).map(|(_, pin)| *pin).collect();
            for (state, path) in self.paths_holding(&asynchronous, &held)? {
                let low: Vec<usize> = asynchronous.iter().copied().filter(|pin| !state.inputs[*pin]).collect();
                if low == held {
                    out.insert(state, path);
                }
            }
        }
        Ok(out)
    }

    /// Shortest paths from all inputs low after releasing the asynchronous
    /// pins that are not `held`, with the held ones never moved.
    fn paths_holding(&self, asynchronous: &[usize], held: &[usize]) -> Result<BTreeMap<State, Path>> {
        let mut start = vec![false; self.inputs.len()];
        let mut first = self.next(&start, &start, None)?;
        let mut prefix: Path = vec![];
        for index in asynchronous.iter().filter(|pin| !held.contains(pin)) {
            let mut after = start.clone();
            after[*index] = true;
            first = self.next(&start, &after, first)?;
            start = after;
            prefix.push((*index, true));
        }
        let mut seen: BTreeMap<(Vec<bool>, Option<bool>), Path> = BTreeMap::new();
        let mut queue = VecDeque::new();
        seen.insert((start.clone(), first), prefix);
        queue.push_back((start, first));
        while let Some((inputs, stored)) = queue.pop_front() {
            let path = seen[&(inputs.clone(), stored)].clone();
            for pin in (0..inputs.len()).filter(|pin| !held.contains(pin)) {
                let mut after = inputs.clone();
                after[pin] = !after[pin];
                let next = self.next(&inputs, &after, stored)?;
                if let std::collections::btree_map::Entry::Vacant(slot) = seen.entry((after.clone(), next)) {
                    let mut longer = path.clone();
                    longer.push((pin, after[pin]));
                    slot.insert(longer);
                    queue.push_back((after, next));
                }
            }
        }
        Ok(seen.into_iter().filter_map(|((inputs, stored), path)| stored.map(|stored| (State { inputs, stored }, path))).collect())
    }

    /// Every state in a fixed order: the inputs counted in binary in the
    /// order of the Liberty file, the first pin the most significant, then
    /// the stored bit.
    pub fn all_states(&self) -> Vec<State> {
        let count = self.inputs.len();
        let mut out = Vec::new();
        for code in 0..(1usize << count) {
            let inputs: Vec<bool> = (0..count).map(|i| code >> (count - 1 - i) & 1 == 1).collect();
            for stored in [false, true] {
                out.push(State { inputs: inputs.clone(), stored });
            }
        }
        out
    }

    pub fn describe(&self, state: &State) -> String {
        let mut parts: Vec<String> = self.inputs.iter().zip(&state.inputs).map(|(p, l)| format!("{p}={}", *l as u8)).collect();
        if let Ok(levels) = self.output_levels(state) {
            parts.extend(self.outputs.iter().zip(levels).map(|((p, _), l)| format!("{p}={}", l as u8)));
        }
        parts.join(" ")
    }
}

/// The stored bit while clear and preset are both asserted. The model keeps
/// one bit and its inverse, so only opposite levels of IQ and IQN are covered.
fn both_asserted(cell: &str, ff: &Group, clear_and_preset: bool) -> Result<Option<bool>> {
    let first = ff.attribute("clear_preset_var1");
    let second = ff.attribute("clear_preset_var2");
    match (clear_and_preset, first, second) {
        (false, None, None) => Ok(None),
        (false, _, _) => bail!("{cell}: clear_preset_var without both clear and preset"),
        (true, Some("H"), Some("L")) => Ok(Some(true)),
        (true, Some("L"), Some("H")) => Ok(Some(false)),
        (true, None, _) | (true, _, None) => bail!("{cell}: clear and preset without clear_preset_var1 and clear_preset_var2"),
        (true, Some(first), Some(second)) => bail!("{cell}: clear_preset_var1 {first} and clear_preset_var2 {second} are not covered by the state model"),
    }
}

/// Nodes inside a subcircuit of the kit's netlist that are not its ports,
/// in their order of appearance, lower case.
pub fn internal_nodes(netlist: &str, cell: &str) -> Result<Vec<String>> {
    let mut inside = false;
    let mut ports: Vec<String> = Vec::new();
    let mut nodes: Vec<String> = Vec::new();
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let first = first.to_lowercase();
        if first == ".subckt" && words.get(1).map(|w| w.eq_ignore_ascii_case(cell)) == Some(true) {
            inside = true;
            ports = words[2..].iter().map(|w| w.to_lowercase()).collect();
            continue;
        }
        if !inside {
            continue;
        }
        if first == ".ends" {
            if nodes.is_empty() {
                bail!("{cell} has no internal node in the netlist");
            }
            return Ok(nodes);
        }
        if first.starts_with('x') || first.starts_with('m') {
            // nodes stand between the name and the model, before the first parameter
            let plain: Vec<&str> = words[1..].iter().take_while(|w| !w.contains('=')).copied().collect();
            if plain.len() < 2 {
                bail!("{cell}: device line `{line}` has no nodes");
            }
            for node in &plain[..plain.len() - 1] {
                let node = node.to_lowercase();
                if !ports.contains(&node) && !nodes.contains(&node) && node != "0" {
                    nodes.push(node);
                }
            }
        } else if !first.starts_with('*') {
            bail!("{cell}: line `{line}` is neither a transistor nor a subcircuit");
        }
    }
    bail!("{cell} is not in the netlist, or its subcircuit is not closed")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn flip_flop() -> Model {
        let text = r#"library (x) { cell (f) {
            ff (IQ,IQN) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }
            pin (CLK) { direction : input; } pin (D) { direction : input; } pin (RESET_B) { direction : input; }
            pin (Q) { direction : output; function : "IQ"; } pin (Q_N) { direction : output; function : "IQN"; } } }"#;
        let library = crate::liberty::read(text).unwrap();
        let model = Model::from_liberty(library.children("cell").next().unwrap()).unwrap();
        model
    }

    fn clock_gate() -> Model {
        let text = r#"library (x) { cell (g) { clock_gating_integrated_cell : "latch_posedge";
            pin (int_GATE) { direction : internal; internal_node : "int_GATE"; }
            pin (CLK) { direction : input; clock_gate_clock_pin : true; }
            pin (GATE) { direction : input; clock_gate_enable_pin : true; }
            pin (GCLK) { direction : output; state_function : "CLK * int_GATE"; } } }"#;
        let library = crate::liberty::read(text).unwrap();
        let model = Model::from_liberty(library.children("cell").next().unwrap()).unwrap();
        model
    }

    fn latch(extra: &str) -> Result<Model> {
        let text = format!(
            r#"library (x) {{ cell (l) {{
            latch (IQ,IQN) {{ enable : "GATE"; data_in : "D"; {extra} }}
            pin (D) {{ direction : input; }} pin (GATE) {{ direction : input; clock : true; }}
            pin (Q) {{ direction : output; function : "IQ"; }} }} }}"#
        );
        let library = crate::liberty::read(&text).unwrap();
        let model = Model::from_liberty(library.children("cell").next().unwrap());
        model
    }

    fn states_of(rows: &[(bool, bool, bool)]) -> Vec<State> {
        rows.iter().map(|(d, gate, q)| State { inputs: vec![*d, *gate], stored: *q }).collect()
    }

    // Q follows D while GATE is high and holds while it is low, so the
    // states with GATE high and Q apart from D are never reached
    #[test]
    fn a_latch_reaches_every_state_but_an_open_one_apart_from_d() {
        let model = latch("").unwrap();
        let paths = model.paths().unwrap();
        let reached: Vec<State> = paths.keys().cloned().collect();
        let expected =
            states_of(&[(false, false, false), (false, false, true), (false, true, false), (true, false, false), (true, false, true), (true, true, true)]);
        assert_eq!(reached, expected);
        let open = State { inputs: vec![true, true], stored: true };
        let closed = model.after_edge(&open, 1, false).unwrap();
        assert!(closed.stored);
        let held = model.after_edge(&closed, 0, false).unwrap();
        assert!(held.stored && model.output(&held, "Q").unwrap());
        let opened = model.after_edge(&held, 1, true).unwrap();
        assert!(!opened.stored && !model.output(&opened, "Q").unwrap());
        assert!(model.holds(&Expr::parse("!D&!GATE&Q").unwrap(), &held).unwrap());
        // a held one is loaded by D rising, GATE up and down, and D falling
        let one = State { inputs: vec![false, false], stored: true };
        let mut state = State { inputs: vec![false, false], stored: false };
        assert_eq!(paths[&one], vec![(0, true), (1, true), (1, false), (0, false)]);
        for (pin, level) in &paths[&one] {
            state = model.after_edge(&state, *pin, *level).unwrap();
        }
        assert_eq!(state, one);
    }

    #[test]
    fn a_latch_group_without_enable_or_with_one_variable_is_refused() {
        let text = r#"library (x) { cell (l) { latch (IQ) { enable : "GATE"; data_in : "D"; }
            pin (D) { direction : input; } pin (GATE) { direction : input; }
            pin (Q) { direction : output; function : "IQ"; } } }"#;
        let library = crate::liberty::read(text).unwrap();
        assert!(Model::from_liberty(library.children("cell").next().unwrap()).is_err());
        let text = text.replace("latch (IQ)", "latch (IQ,IQN)").replace("enable : \"GATE\";", "");
        let library = crate::liberty::read(&text).unwrap();
        assert!(Model::from_liberty(library.children("cell").next().unwrap()).is_err());
        assert!(latch("clear : \"!R\";").and_then(|model| model.paths()).is_err(), "a clear on no input of the cell");
    }

    #[test]
    fn a_flip_flop_reaches_both_stored_values_but_not_q_under_reset() {
        let model = flip_flop();
        let paths = model.paths().unwrap();
        let one = State { inputs: vec![false, false, true], stored: true };
        // release reset, raise D, clock it in, lower the clock, lower D
        assert_eq!(paths[&one].len(), 5);
        assert!(paths.contains_key(&State { inputs: vec![false, false, true], stored: false }));
        assert!(!paths.contains_key(&State { inputs: vec![false, false, false], stored: true }));
        let mut state = model.all_states()[0].clone();
        for (pin, level) in &paths[&one] {
            state = model.after_edge(&state, *pin, *level).unwrap();
        }
        assert_eq!(state, one);
        assert_eq!(model.output_levels(&one).unwrap(), vec![true, false]);
        let when = Expr::parse("!CLK&!D&RESET_B&Q&!Q_N").unwrap();
        assert!(model.holds(&when, &one).unwrap());
        assert!(model.holds(&Expr::parse("CLK & GCLK").unwrap(), &one).is_err());
    }

    const SCAN: &str = r#"library (x) { cell (s) {
        ff (IQ,IQN) { clocked_on : "CLK"; next_state : "(D * !SCE) + (SCD * SCE)"; clear : "!RESET_B"; preset : "!SET_B";
            clear_preset_var1 : H; clear_preset_var2 : L; }
        pin (CLK) { direction : input; } pin (D) { direction : input; } pin (RESET_B) { direction : input; }
        pin (SCD) { direction : input; } pin (SCE) { direction : input; } pin (SET_B) { direction : input; }
        pin (Q) { direction : output; function : "IQ"; } pin (Q_N) { direction : output; function : "IQN"; } } }"#;

    fn scan_flip_flop(text: &str) -> Result<Model> {
        let library = crate::liberty::read(text).unwrap();
        let model = Model::from_liberty(library.children("cell").next().unwrap());
        model
    }

    // inputs in file order: CLK D RESET_B SCD SCE SET_B
    fn scan_state(levels: [u8; 6], stored: bool) -> State {
        State { inputs: levels.iter().map(|l| *l == 1).collect(), stored }
    }

    // with both asynchronous pins low the preset wins, and the pin released
    // first decides: SET_B first lets the clear act, RESET_B first keeps Q set
    #[test]
    fn clear_and_preset_together_follow_the_written_winner() {
        let model = scan_flip_flop(SCAN).unwrap();
        let paths = model.paths().unwrap();
        let both = scan_state([0, 0, 0, 0, 0, 0], true);
        assert!(paths.contains_key(&both));
        assert!(!paths.contains_key(&scan_state([0, 0, 0, 0, 0, 0], false)));
        assert_eq!(model.output_levels(&both).unwrap(), vec![true, false]);
        assert!(!model.after_edge(&both, 5, true).unwrap().stored);
        assert!(model.after_edge(&both, 2, true).unwrap().stored);
        // SET_B falling under a clear sets Q, and RESET_B moves nothing under a preset
        let cleared = scan_state([0, 0, 0, 0, 0, 1], false);
        assert!(model.after_edge(&cleared, 5, false).unwrap().stored);
        let set = scan_state([0, 0, 1, 0, 0, 0], true);
        assert!(model.after_edge(&set, 2, false).unwrap().stored);
        let opposite = scan_flip_flop(&SCAN.replace("var1 : H; clear_preset_var2 : L", "var1 : L; clear_preset_var2 : H")).unwrap();
        assert!(opposite.paths().unwrap().contains_key(&scan_state([0, 0, 0, 0, 0, 0], false)));
        assert!(opposite.after_edge(&set, 2, false).unwrap().stored == false);
    }

    // a state holds its asserted asynchronous pins from the start: no path
    // moves one, and the path of a state that has one released starts by
    // releasing it (a pulse may follow to set Q)
    #[test]
    fn asserted_asynchronous_pins_are_held_from_the_start() {
        let model = scan_flip_flop(SCAN).unwrap();
        for (state, path) in model.paths().unwrap() {
            for pin in [2, 5] {
                let edges: Vec<bool> = path.iter().filter(|(p, _)| *p == pin).map(|(_, level)| *level).collect();
                if state.inputs[pin] {
                    assert_eq!(edges.first(), Some(&true), "{} in the path to {state:?}", model.inputs[pin]);
                } else {
                    assert!(edges.is_empty(), "{} moves in the path to {state:?}", model.inputs[pin]);
                }
            }
        }
        let cleared = scan_state([0, 1, 0, 0, 0, 1], false);
        assert_eq!(model.paths().unwrap()[&cleared], vec![(5, true), (1, true)]);
        let plain = flip_flop();
        let low = State { inputs: vec![true, false, false], stored: false };
        assert_eq!(plain.paths().unwrap()[&low], vec![(0, true)]);
    }

    #[test]
    fn every_state_of_the_scan_flip_flop_that_can_occur_is_settable() {
        let model = scan_flip_flop(SCAN).unwrap();
        let paths = model.paths().unwrap();
        // Q is free with both asynchronous pins high, forced otherwise
        assert_eq!(paths.len(), 16 * 2 + 48);
        for (state, path) in &paths {
            let mut walked = scan_state([0, 0, 0, 0, 0, 0], true);
            for (pin, level) in path {
                walked = model.after_edge(&walked, *pin, *level).unwrap();
            }
            assert_eq!(&walked, state);
        }
        // the clock takes SCD while SCE is high
        let taking_scd = scan_state([0, 0, 1, 1, 1, 1], false);
        assert!(model.after_edge(&taking_scd, 0, true).unwrap().stored);
        let taking_d = scan_state([0, 0, 1, 1, 0, 1], true);
        assert!(!model.after_edge(&taking_d, 0, true).unwrap().stored);
        let when = Expr::parse("(!CLK * !D * RESET_B * !SCD * !SCE * !Q * Q_N)").unwrap();
        assert!(model.holds(&when, &scan_state([0, 0, 1, 0, 0, 0], true)).is_ok_and(|held| !held));
    }

    #[test]
    fn clear_and_preset_need_a_winner_the_model_covers() {
        for (from, to) in [
            ("clear_preset_var1 : H; clear_preset_var2 : L;", ""),
            ("clear_preset_var2 : L;", ""),
            ("clear_preset_var2 : L;", "clear_preset_var2 : H;"),
            ("clear_preset_var1 : H;", "clear_preset_var1 : N;"),
            ("clear_preset_var1 : H;", "clear_preset_var1 : X;"),
        ] {
            let text = SCAN.replace(from, to);
            assert!(scan_flip_flop(&text).is_err(), "{to:?} in place of {from:?}");
        }
        assert!(scan_flip_flop(&SCAN.replace(" preset : \"!SET_B\";", "")).is_err(), "a winner without a preset");
    }

    #[test]
    fn a_clock_gate_holds_its_latch_only_while_the_clock_is_high() {
        let model = clock_gate();
        let paths = model.paths().unwrap();
        assert!(paths.contains_key(&State { inputs: vec![true, false], stored: true }));
        assert!(!paths.contains_key(&State { inputs: vec![false, false], stored: true }));
        let open = State { inputs: vec![true, true], stored: true };
        assert_eq!(model.output(&open, "GCLK").unwrap(), true);
        let falling = model.after_edge(&open, 0, false).unwrap();
        assert_eq!(model.output(&falling, "GCLK").unwrap(), false);
        assert!(falling.stored);
    }

    const PRECONTROL: &str = r#"library (x) { cell (g) { clock_gating_integrated_cell : "latch_posedge_precontrol";
            statetable ("CLK GATE SCE", "int_GATE") { table : "L L L : - : L ,\
               L H - : - : H ,\
               L - H : - : H ,\
               H - - : - : N "; }
            pin (int_GATE) { direction : internal; internal_node : "int_GATE"; }
            pin (CLK) { direction : input; clock_gate_clock_pin : true; }
            pin (GATE) { direction : input; clock_gate_enable_pin : true; }
            pin (SCE) { direction : input; clock_gate_test_pin : true; }
            pin (GCLK) { direction : output; state_function : "CLK * int_GATE"; } } }"#;

    fn model_of(text: &str) -> Result<Model> {
        let library = crate::liberty::read(text)?;
        let cell = library.children("cell").next().ok_or_else(|| anyhow!("no cell"))?;
        Model::from_liberty(cell)
    }

    #[test]
    fn a_precontrol_gate_opens_on_the_enable_or_the_test_pin() {
        let model = model_of(PRECONTROL).unwrap();
        assert_eq!(model.inputs, ["CLK", "GATE", "SCE"]);
        let paths = model.paths().unwrap();
        // the latch takes SCE with GATE low, and CLK rising passes it
        let test_only = State { inputs: vec![false, false, true], stored: true };
        assert_eq!(paths[&test_only], vec![(2, true)]);
        let passed = model.after_edge(&test_only, 0, true).unwrap();
        assert!(model.output(&passed, "GCLK").unwrap());
        // with CLK high SCE falls and the latch holds, until CLK falls
        let held = model.after_edge(&passed, 2, false).unwrap();
        assert!(held.stored && model.output(&held, "GCLK").unwrap());
        assert!(!model.after_edge(&held, 0, false).unwrap().stored);
        assert!(!paths.contains_key(&State { inputs: vec![false, false, true], stored: false }));
        assert!(!paths.contains_key(&State { inputs: vec![false, true, false], stored: false }));
        assert_eq!(paths.len(), 12);
    }

    #[test]
    fn the_statetable_must_agree_with_the_clock_gate_pins() {
        assert!(model_of(PRECONTROL).is_ok());
        // a table that lets the test pin through only with GATE high
        let wrong = PRECONTROL.replace("L - H : - : H", "L H H : - : H");
        assert!(format!("{:#}", model_of(&wrong).unwrap_err()).contains("no row covers"));
        let opposite = PRECONTROL.replace("L - H : - : H", "L - H : - : L");
        assert!(model_of(&opposite).is_err());
        // a table of a gate without its test pin
        let plain = PRECONTROL
            .replace("\"CLK GATE SCE\"", "\"CLK GATE\"")
            .replace("L L L", "L L")
            .replace("L H -", "L H")
            .replace("L - H : - : H ,\\\n               ", "")
            .replace("H - -", "H -");
        assert!(plain.contains("\"CLK GATE\""), "{plain}");
        assert!(format!("{:#}", model_of(&plain).unwrap_err()).contains("where the clock_gate pins give 1"), "{plain}");
        assert!(model_of(&PRECONTROL.replace("\"int_GATE\") {", "\"other\") {")).is_err());
        assert!(model_of(&PRECONTROL.replace("L L L : - : L", "L L L : L : L")).is_err());
    }

    #[test]
    fn the_test_pin_fits_the_kind_of_gate() {
        let plain_kind = PRECONTROL.replace("latch_posedge_precontrol", "latch_posedge");
        assert!(format!("{:#}", model_of(&plain_kind).unwrap_err()).contains("flagged clock_gate_test_pin"));
        let no_flag = PRECONTROL.replace("clock_gate_test_pin : true;", "");
        assert!(format!("{:#}", model_of(&no_flag).unwrap_err()).contains("no pin with clock_gate_test_pin"));
        let twice = PRECONTROL.replace("clock_gate_enable_pin : true;", "clock_gate_enable_pin : true; clock_gate_test_pin : true;");
        assert!(model_of(&twice).is_err());
        assert!(model_of(&PRECONTROL.replace("latch_posedge_precontrol", "latch_negedge")).is_err());
    }

    #[test]
    fn internal_nodes_leave_out_the_ports() {
        let netlist = ".subckt c Y A VDD VSS\nXP1 n1 A VDD VDD sg13_lv_pmos w=1u l=0.13u\nXN1 Y n1 VSS VSS sg13_lv_nmos w=1u\n.ends\n";
        assert_eq!(internal_nodes(netlist, "c").unwrap(), vec!["n1"]);
        assert!(internal_nodes(netlist, "d").is_err());
        assert!(internal_nodes(".subckt c Y A\nR1 Y A 1k\n.ends\n", "c").is_err());
    }
}
