use super::Kind;
use crate::cells::bench::Measure;
use crate::cells::SETUP_SLEW;
use crate::corner::Corner;
use crate::deck::{num, render, Wave};
use crate::kit::{read_cell_list, Kit};
use crate::liberty::{self, Group};
use crate::parse::Log;
use crate::pool::{Job, Pool, PoolConfig};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::fs;
use std::path::Path;
use std::time::Duration;

/// Largest share by which a written pin capacitance may differ from the resistor measurement.
pub const BOUND: f64 = 0.10;
/// Default resistor between the step and the pin.
pub const OHMS: f64 = 10e3;

const DECK: &str = "decks/capacitance.sp";
/// 20 % to 80 % time of the driving step, so a 1 ps ramp
const STEP_SLEW: f64 = 0.6e-12;
const TSTEP: f64 = 0.5e-12;
const FIRST: f64 = 1e-9;
const SECOND: f64 = 5e-9;
const STOP: f64 = 9e-9;
const WINDOW: f64 = 4e-9;
/// Windows open this long before their edge.
const LEAD: f64 = 10e-12;
/// Largest charge, as a share of the edge's own, that the current still
/// flowing when a window closes would carry over the whole window. Internal
/// nodes of the clock gate settle for nanoseconds behind a GATE edge.
const SETTLED: f64 = 0.01;
const OUTPUT_LOAD: f64 = 1e-15;
const LIMIT: Duration = Duration::from_secs(600);

/// Kit tables at the corners that have one.
const KIT_TABLES: [(&str, &str); 1] = [("ss_125C_1v08", "sg13g2_stdcell_slow_1p08V_125C.lib")];

/// The driven pin's wave up to its first edge, and the other inputs.
pub struct Stimulus {
    pub start: Wave,
    pub rests_high: bool,
    pub held: Vec<(String, Wave)>,
}

fn released(vdd: f64) -> Wave {
    Wave::new(0.0).edge(0.1e-9, SETUP_SLEW, vdd)
}

fn closed(vdd: f64) -> Wave {
    Wave::new(vdd).edge(0.3e-9, SETUP_SLEW, 0.0)
}

/// A state of the other inputs in which the pin moves no output.
pub fn stimulus(cell: &str, pin: &str, vdd: f64) -> Result<Stimulus> {
    let low = |name: &str| (name.to_string(), Wave::new(0.0));
    let (start, rests_high, held) = match (cell, pin) {
        // Q is cleared by RESET_B first and D stays low
        ("sg13g2_dfrbp_1" | "sg13g2_dfrbp_2", "CLK") => (Wave::new(0.0), false, vec![low("d"), ("reset_b".to_string(), released(vdd))]),
        ("sg13g2_dfrbp_1" | "sg13g2_dfrbp_2", "D") => (Wave::new(0.0), false, vec![low("clk"), ("reset_b".to_string(), released(vdd))]),
        ("sg13g2_dfrbp_1" | "sg13g2_dfrbp_2", "RESET_B") => (released(vdd), true, vec![low("clk"), low("d")]),
        // Q is cleared by RESET_B first and every other input stays low, SET_B high
        ("sg13g2_sdfbbp_1", "CLK" | "D" | "SCD" | "SCE") => {
            let others = ["clk", "d", "scd", "sce"].into_iter().filter(|name| *name != pin.to_lowercase()).map(low);
            (Wave::new(0.0), false, others.chain([("reset_b".to_string(), released(vdd)), ("set_b".to_string(), Wave::new(vdd))]).collect())
        }
        ("sg13g2_sdfbbp_1", "RESET_B") => (released(vdd), true, vec![low("clk"), low("d"), low("scd"), low("sce"), ("set_b".to_string(), Wave::new(vdd))]),
        // Q is set by SET_B first, so its low pulse keeps Q high
        ("sg13g2_sdfbbp_1", "SET_B") => (released(vdd), true, vec![low("clk"), low("d"), ("reset_b".to_string(), Wave::new(vdd)), low("scd"), low("sce")]),
        ("sg13g2_lgcp_1", "CLK") => (Wave::new(0.0), false, vec![low("gate")]),
        ("sg13g2_lgcp_1", "GATE") => (Wave::new(0.0), false, vec![low("clk")]),
        // the latch takes D = 0 while GATE is high at the start, and closes at 0.3 ns
        ("sg13g2_dlhq_1", "D") => (Wave::new(0.0), false, vec![("gate".to_string(), closed(vdd))]),
        ("sg13g2_dlhq_1", "GATE") => (closed(vdd), false, vec![low("d")]),
        // the latch stays open and follows GATE or SCE, GCLK stays low
        ("sg13g2_slgcp_1", "CLK") => (Wave::new(0.0), false, vec![low("gate"), low("sce")]),
        ("sg13g2_slgcp_1", "GATE") => (Wave::new(0.0), false, vec![low("clk"), low("sce")]),
        ("sg13g2_slgcp_1", "SCE") => (Wave::new(0.0), false, vec![low("clk"), low("gate")]),
        _ => bail!("no quiet state is known for {cell}/{pin}"),
    };
    Ok(Stimulus { start, rests_high, held })
}

/// Resistor measurement of one edge, in F.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edge {
    /// charge through the resistor over the swing
    pub charge: f64,
    /// 50 % delay behind the resistor over R ln 2
    pub effective: f64,
}

fn edge_name(rise: bool) -> &'static str {
    if rise {
        "rise"
    } else {
        "fall"
    }
}

/// The plain `capacitance` (None) is judged against the mean of the two
/// charges, as the writer takes it from them.
fn row_edge(rise: Option<bool>) -> &'static str {
    rise.map_or("plain", edge_name)
}

/// The deck of one pin, with `dut` standing for the cell instance.
pub fn job(kit: &Kit, corner: &Corner, label: &str, pin: &str, dut: &str, stimulus: &Stimulus, loads: &[String], ohms: f64) -> Result<Job> {
    let template = fs::read_to_string(DECK).with_context(|| format!("deck template {DECK} is missing"))?;
    let vdd = corner.vdd;
    let node = pin.to_lowercase();
    let away = if stimulus.rests_high { 0.0 } else { vdd };
    let back = if stimulus.rests_high { vdd } else { 0.0 };
    let step = stimulus.start.clone().edge(FIRST, STEP_SLEW, away).edge(SECOND, STEP_SLEW, back);
    let points: Vec<String> = step.points().iter().map(|(time, level)| format!("{} {}", num(*time), num(*level))).collect();

    let mut held = String::new();
    for (name, wave) in &stimulus.held {
        let points: Vec<String> = wave.points().iter().map(|(time, level)| format!("{} {}", num(*time), num(*level))).collect();
        let _ = writeln!(held, "v{name} {name} 0 pwl({})", points.join(" "));
    }
    let mut load_lines = String::new();
    for output in loads {
        let _ = writeln!(load_lines, "cload_{output} {output} 0 {}", num(OUTPUT_LOAD));
    }

    // the first edge leaves the resting level, the second returns to it
    let mut measures = String::new();
    let mut expect = Vec::new();
    for (rise, at, until) in [(!stimulus.rests_high, FIRST, SECOND - LEAD), (stimulus.rests_high, SECOND, STOP - LEAD)] {
        let edge = edge_name(rise);
        let delay = Measure::Delay { name: format!("{edge}_delay"), from: "step".into(), from_rise: rise, to: node.clone(), to_rise: rise, after: at - LEAD };
        let _ = writeln!(measures, "meas tran {edge}_drop integ drop from={} to={}", num(at - LEAD), num(until));
        let _ = writeln!(measures, "{}", delay.line(vdd));
        let _ = writeln!(measures, "meas tran {edge}_left find drop at={}", num(until));
        for quantity in ["drop", "delay", "left"] {
            let name = format!("{edge}_{quantity}");
            let _ = writeln!(measures, "echo \"{name} = $&{name}\"");
            expect.push(name);
        }
    }

    let values = [
        ("cell", label.to_string()),
        ("pin", node),
        ("corner", corner.name.clone()),
        ("models", corner.model_lines(kit)),
        ("netlist", kit.cell_spice().display().to_string()),
        ("temperature", num(corner.temperature)),
        ("vdd", num(vdd)),
        ("held", held),
        ("step", points.join(" ")),
        ("ohms", num(ohms)),
        ("dut", dut.to_string()),
        ("loads", load_lines),
        ("tstep", num(TSTEP)),
        ("tstop", num(STOP)),
        ("measures", measures),
    ];
    Ok(Job { label: format!("capacitance {label} {pin} {}", corner.name), deck: render(&template, &values)?, may_fail: vec![], expect })
}

/// Rise and fall measurements from the log of one pin's deck.
pub fn edges(log: &Log, vdd: f64, ohms: f64) -> Result<(Edge, Edge)> {
    let get = |name: String| -> Result<f64> {
        let value = log.get(&name).ok_or_else(|| anyhow!("{name} is missing from the ngspice log"))?;
        if !value.is_finite() {
            bail!("{name} is not a number");
        }
        Ok(value)
    };
    let mut out = Vec::new();
    for rise in [true, false] {
        let edge = edge_name(rise);
        let sign = if rise { 1.0 } else { -1.0 };
        let charge = sign * get(format!("{edge}_drop"))? / ohms / vdd;
        let effective = get(format!("{edge}_delay"))? / (ohms * std::f64::consts::LN_2);
        if !(charge > 0.0 && effective > 0.0) {
            bail!("the {edge} edge gives {:.4} fF by charge and {:.4} fF by delay", charge * 1e15, effective * 1e15);
        }
        let left = get(format!("{edge}_left"))?;
        if left.abs() / ohms * WINDOW > SETTLED * charge * vdd {
            bail!("the {edge} edge still draws {:.3} nA at the end of its window", left / ohms * 1e9);
        }
        out.push(Edge { charge, effective });
    }
    Ok((out[0], out[1]))
}

// liberty

/// Farads of the library's capacitive load unit.
pub fn load_unit(library: &Group) -> Result<f64> {
    let items = library.complex("capacitive_load_unit").ok_or_else(|| anyhow!("the library has no capacitive_load_unit"))?;
    let joined = items.join(",");
    let words: Vec<&str> = joined.split(',').map(str::trim).collect();
    let [count, name] = words[..] else { bail!("garbled capacitive_load_unit {joined}") };
    let count: f64 = count.parse().map_err(|_| anyhow!("garbled capacitive_load_unit {joined}"))?;
    let scale = match name.to_ascii_lowercase().as_str() {
        "pf" => 1e-12,
        "ff" => 1e-15,
        _ => bail!("unsupported capacitive_load_unit {joined}"),
    };
    Ok(count * scale)
}

/// Rise, fall and plain capacitance of every input pin of a cell, in F, in file order.
pub fn input_pins(library: &Group, cell: &str) -> Result<Vec<(String, f64, f64, f64)>> {
    let unit = load_unit(library)?;
    let group = library.children("cell").find(|c| c.args.first().map(String::as_str) == Some(cell)).ok_or_else(|| anyhow!("{cell} is not in the library"))?;
    let mut pins = Vec::new();
    for pin in group.children("pin") {
        let name = pin.args.first().ok_or_else(|| anyhow!("{cell} has a pin group without a name"))?;
        if pin.attribute("direction").map(|d| d.trim_matches('"')) != Some("input") {
            continue;
        }
        let value = |attribute: &str| -> Result<f64> {
            let text = pin.attribute(attribute).ok_or_else(|| anyhow!("{cell}/{name} has no {attribute}"))?;
            match text.parse::<f64>() {
                Ok(value) if value.is_finite() && value > 0.0 => Ok(value * unit),
                _ => bail!("{cell}/{name} {attribute} `{text}` is not a positive number"),
            }
        };
        pins.push((name.clone(), value("rise_capacitance")?, value("fall_capacitance")?, value("capacitance")?));
    }
    if pins.is_empty() {
        bail!("{cell} has no input pins");
    }
    Ok(pins)
}

/// A copy of a written cell library whose capacitance, rise_capacitance and
/// fall_capacitance carry other values (F, rise and fall by pin).
pub fn replace_capacitance(text: &str, cell: &str, values: &BTreeMap<String, (f64, f64)>, unit: f64) -> Result<String> {
    let mut out = String::with_capacity(text.len());
    let mut depth = 0usize;
    let mut pin: Option<(String, usize)> = None;
    let mut replaced: BTreeMap<String, usize> = BTreeMap::new();
    let mut in_cell = false;
    for line in text.lines() {
        let trimmed = line.trim();
        let opens = line.matches('{').count();
        let closes = line.matches('}').count();
        let head = |kind: &str| -> Option<String> {
            let rest = trimmed.strip_prefix(kind)?.trim_start();
            let inner = rest.strip_prefix('(')?.split(')').next()?;
            Some(inner.trim().trim_matches('"').to_string())
        };
        let mut written = line.to_string();
        if opens > 0 {
            if let Some(name) = head("cell") {
                in_cell = name == cell;
            } else if let Some(name) = head("pin") {
                if in_cell && values.contains_key(&name) {
                    pin = Some((name, depth + 1));
                }
            }
        }
        if let Some((name, level)) = &pin {
            if depth == *level {
                if let Some((attribute, _)) = trimmed.split_once(':') {
                    let attribute = attribute.trim();
                    let (rise, fall) = values[name];
                    let value = match attribute {
                        "capacitance" => Some((rise + fall) / 2.0),
                        "rise_capacitance" => Some(rise),
                        "fall_capacitance" => Some(fall),
                        _ => None,
                    };
                    if let Some(value) = value {
                        let indent = &line[..line.len() - line.trim_start().len()];
                        written = format!("{indent}{attribute} : {:.6};", value / unit);
                        *replaced.entry(name.clone()).or_default() += 1;
                    }
                }
            }
        }
        depth = (depth + opens).checked_sub(closes).ok_or_else(|| anyhow!("unbalanced braces in the library"))?;
        if pin.as_ref().map(|(_, level)| depth < *level).unwrap_or(false) {
            pin = None;
        }
        out.push_str(&written);
        out.push('\n');
    }
    for name in values.keys() {
        let count = replaced.get(name).copied().unwrap_or(0);
        if count != 3 {
            bail!("{cell}/{name}: {count} of its three capacitance attributes were found, one a line");
        }
    }
    Ok(out)
}

// comparison

#[derive(Clone, Debug)]
pub struct Row {
    pub cell: String,
    pub pin: String,
    /// None for the plain `capacitance`
    pub rise: Option<bool>,
    /// F
    pub written: f64,
    pub measured: Edge,
    pub kit: Option<f64>,
}

impl Row {
    pub fn error(&self) -> f64 {
        (self.written - self.measured.charge) / self.measured.charge
    }

    pub fn passes(&self) -> bool {
        self.measured.charge > 0.0 && self.error().abs() <= BOUND
    }
}

/// The row furthest from its measurement.
pub fn worst(rows: &[Row]) -> Option<&Row> {
    rows.iter().max_by(|a, b| a.error().abs().total_cmp(&b.error().abs()))
}

pub fn table(rows: &[Row]) -> String {
    let mut text = format!(
        "{:<16} {:<8} {:<5} {:>10} {:>10} {:>8} {:>12} {:>10}\n",
        "cell", "pin", "edge", "written", "charge", "error %", "effective", "kit"
    );
    for row in rows {
        let kit = row.kit.map(|farads| format!("{:.4}", farads * 1e15)).unwrap_or_else(|| "none".into());
        let _ = writeln!(
            text,
            "{:<16} {:<8} {:<5} {:>10.4} {:>10.4} {:>+8.2} {:>12.4} {:>10}{}",
            row.cell,
            row.pin,
            row_edge(row.rise),
            row.written * 1e15,
            row.measured.charge * 1e15,
            row.error() * 100.0,
            row.measured.effective * 1e15,
            kit,
            if row.passes() { "" } else { "  miss" }
        );
    }
    text
}

fn kit_library(kit: &Kit, corner: &Corner) -> Result<Option<(String, Group)>> {
    let Some((_, name)) = KIT_TABLES.iter().find(|(known, _)| *known == corner.name) else {
        return Ok(None);
    };
    let path = kit.liberty(name);
    let library = liberty::read_file(&path).context("the kit's library")?;
    Ok(Some((name.to_string(), library)))
}

pub struct Options<'a> {
    pub cells: &'a Path,
    pub lib: &'a Path,
    pub report: Option<&'a Path>,
    pub effective: Option<&'a Path>,
    pub ohms: f64,
}

pub fn run(kit: &Kit, corner_file: &Path, options: Options, build: &Path, jobs: Option<usize>) -> Result<()> {
    let corner = Corner::load(corner_file, kit)?;
    let command = crate::report::command_line();
    let (text, result) = match measure(kit, &corner, &options, build, jobs) {
        Ok((checked, body, rows)) => {
            let (text, pass) = report(&command, &corner, &checked, &body, &rows);
            let misses = rows.iter().filter(|row| !row.passes()).count();
            match pass {
                true => (text, Ok(())),
                false => (text, Err(anyhow!("{misses} of {} pin figures miss the {} % bound", rows.len(), BOUND * 100.0))),
            }
        }
        Err(error) => {
            let (text, _) = report(&command, &corner, &[], &format!("The check could not run: {error:#}\n"), &[]);
            (text, Err(error))
        }
    };
    crate::report::publish(&text, options.report)?;
    result
}

/// The whole report and whether it passes: every pin edge, and at least one.
pub fn report(command: &str, corner: &Corner, checked: &[(String, String)], body: &str, rows: &[Row]) -> (String, bool) {
    let mut text = super::header(command, corner, checked) + body;
    if let Some(row) = worst(rows) {
        text += &table(rows);
        let _ = writeln!(text, "Largest difference {:+.2} % at {} {} {}.", row.error() * 100.0, row.cell, row.pin, row_edge(row.rise));
    }
    let (verdict, pass) = super::verdict(Kind::Capacitance, rows.len(), rows.iter().filter(|row| row.passes()).count());
    (text + &verdict, pass)
}

fn measure(kit: &Kit, corner: &Corner, options: &Options, build: &Path, jobs: Option<usize>) -> Result<(Vec<(String, String)>, String, Vec<Row>)> {
    let subcircuits = kit.subcircuits()?;
    let cells = read_cell_list(options.cells, &crate::description::known(Path::new("."))?, &subcircuits)?;
    let shipped = kit_library(kit, corner)?;

    // written pins and their decks
    let mut libraries = Vec::new();
    let mut jobs_list = Vec::new();
    let mut pins = Vec::new();
    let mut checked = Vec::new();
    for (cell, path, text) in super::read_cells(&options.lib.join(&corner.name), &cells, corner, &mut checked)? {
        let library = liberty::read(&text).with_context(|| format!("reading {}", path.display()))?;
        let written = input_pins(&library, &cell).with_context(|| format!("reading {}", path.display()))?;
        let ports = &subcircuits[&cell];
        let inputs: Vec<String> = written.iter().map(|(name, _, _, _)| name.clone()).collect();
        let outputs: Vec<String> = ports.iter().filter(|p| !inputs.contains(p) && *p != "VDD" && *p != "VSS").map(|p| p.to_lowercase()).collect();
        let dut = format!("xdut {} {cell}", ports.iter().map(|p| p.to_lowercase()).collect::<Vec<_>>().join(" "));
        for (name, rise, fall, plain) in &written {
            if !ports.contains(name) {
                bail!("{cell}/{name} is not a port of the kit's netlist");
            }
            let stimulus = stimulus(&cell, name, corner.vdd)?;
            jobs_list.push(job(kit, corner, &cell, name, &dut, &stimulus, &outputs, options.ohms)?);
            pins.push((cell.clone(), name.clone(), *rise, *fall, *plain));
        }
        libraries.push((cell, path, text, load_unit(&library)?));
    }

    let workers = crate::pool::workers(jobs)?;
    let pool = Pool::new(PoolConfig::new(build, workers, LIMIT))?;
    let logs = pool.run(&jobs_list);
    let mut rows = Vec::new();
    let mut measured: BTreeMap<String, BTreeMap<String, (f64, f64)>> = BTreeMap::new();
    for ((cell, pin, rise, fall, plain), (log, job)) in pins.iter().zip(logs.into_iter().zip(&jobs_list)) {
        let log = log.with_context(|| job.label.clone())?;
        let (rising, falling) = edges(&log, corner.vdd, options.ohms).with_context(|| job.label.clone())?;
        let kit_values = match &shipped {
            Some((name, library)) => {
                let unit = load_unit(library)?;
                let group = library
                    .children("cell")
                    .find(|c| c.args.first() == Some(cell))
                    .ok_or_else(|| anyhow!("{cell} is not in the kit's {name}"))?;
                let pin_group = group.children("pin").find(|p| p.args.first() == Some(pin)).ok_or_else(|| anyhow!("{cell}/{pin} is not in the kit's {name}"))?;
                let value = |attribute: &str| -> Result<f64> {
                    let text = pin_group.attribute(attribute).ok_or_else(|| anyhow!("{cell}/{pin} has no {attribute} in {name}"))?;
                    Ok(text.parse::<f64>().map_err(|_| anyhow!("{cell}/{pin} {attribute} `{text}` in {name}"))? * unit)
                };
                (Some(value("rise_capacitance")?), Some(value("fall_capacitance")?), Some(value("capacitance")?))
            }
            None => (None, None, None),
        };
        let both = Edge { charge: (rising.charge + falling.charge) / 2.0, effective: (rising.effective + falling.effective) / 2.0 };
        rows.push(Row { cell: cell.clone(), pin: pin.clone(), rise: Some(true), written: *rise, measured: rising, kit: kit_values.0 });
        rows.push(Row { cell: cell.clone(), pin: pin.clone(), rise: Some(false), written: *fall, measured: falling, kit: kit_values.1 });
        rows.push(Row { cell: cell.clone(), pin: pin.clone(), rise: None, written: *plain, measured: both, kit: kit_values.2 });
        measured.entry(cell.clone()).or_default().insert(pin.clone(), (rising.effective, falling.effective));
    }
    let stats = pool.stats();
    println!("ngspice: {} ran, {} cached, {} failed", stats.ran, stats.cached, stats.failed);

    let mut body = String::new();
    let names: Vec<String> = libraries.iter().map(|(_, path, _, _)| path.display().to_string()).collect();
    let _ = writeln!(body, "Model sections {}.", corner.sections());
    let _ = writeln!(body, "Liberty {}.", names.join(", "));
    let _ = writeln!(
        body,
        "Deck {DECK}: a {} ps step through {} kohm into the pin, the other inputs held where the pin moves no output, outputs loaded with {} fF.",
        STEP_SLEW / 0.6 * 1e12,
        options.ohms / 1e3,
        OUTPUT_LOAD * 1e15
    );
    let _ = writeln!(body, "charge: the integral of the resistor's voltage over R, over the supply. effective: the 50 % delay behind the resistor over R ln 2.");
    match &shipped {
        Some((name, _)) => {
            let _ = writeln!(body, "kit: rise_capacitance and fall_capacitance of {name}, for comparison only.");
        }
        None => {
            let _ = writeln!(body, "kit: the kit has no table at this corner.");
        }
    }
    let _ = writeln!(body, "Capacitances in fF. The error is the written value against the charge, bound {} %. A plain row holds the written capacitance against the mean of the rise and fall charges.", BOUND * 100.0);

    // library with the effective values
    if let Some(folder) = options.effective {
        let folder = folder.join(&corner.name);
        fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
        for (cell, _, text, unit) in &libraries {
            let copy = replace_capacitance(text, cell, &measured[cell], *unit)?;
            let check = liberty::read(&copy).with_context(|| format!("the effective copy of {cell} does not read back"))?;
            for (pin, rise, fall, _) in input_pins(&check, cell)? {
                let (want_rise, want_fall) = measured[cell][&pin];
                if (rise - want_rise).abs() > 1e-6 * unit || (fall - want_fall).abs() > 1e-6 * unit {
                    bail!("the effective copy of {cell}/{pin} reads back other values");
                }
            }
            let path = folder.join(format!("{cell}.lib"));
            fs::write(&path, copy).with_context(|| format!("cannot write {}", path.display()))?;
            let _ = writeln!(body, "Wrote {} with the effective values as capacitance, rise_capacitance and fall_capacitance.", path.display());
        }
    }
    let _ = writeln!(body);
    Ok((checked, body, rows))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBRARY: &str = "library (x) {\n  capacitive_load_unit (1,pf);\n  cell (c) {\n    pin (A) {\n      direction : input;\n      capacitance : 0.002;\n      rise_capacitance : 0.0021;\n      fall_capacitance : 0.0019;\n      timing () {\n        related_pin : \"A\";\n      }\n    }\n    pin (Y) {\n      direction : output;\n      max_capacitance : 0.3;\n    }\n  }\n}\n";

    fn row(written: f64, charge: f64) -> Row {
        Row { cell: "c".into(), pin: "A".into(), rise: Some(true), written, measured: Edge { charge, effective: charge }, kit: None }
    }

    #[test]
    fn ten_percent_bound_in_both_directions() {
        assert!(row(1.0999e-15, 1e-15).passes());
        assert!(!row(1.1001e-15, 1e-15).passes());
        assert!(row(0.9001e-15, 1e-15).passes());
        assert!(!row(0.8999e-15, 1e-15).passes());
        assert!(!row(2e-15, 1e-15).passes());
        assert!(!row(1e-15, 0.0).passes());
    }

    #[test]
    fn the_worst_row_is_picked_in_either_order() {
        let small = row(1.02e-15, 1e-15);
        let large = row(0.95e-15, 1e-15);
        for rows in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            assert!((worst(&rows).unwrap().error() + 0.05).abs() < 1e-12);
        }
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn the_report_passes_only_with_every_pin_edge_within_the_bound() {
        let corner = Corner::parse("name = \"c\"\nmos = \"mos_ss\"\ntemperature = 125\nsupply_fraction = 0.9\nready = true\n", 1.2).unwrap();
        let checked = [("c.lib".to_string(), "0".repeat(64))];
        let (within, past) = (row(1.0999e-15, 1e-15), row(0.8999e-15, 1e-15));
        let (text, pass) = report("test", &corner, &checked, "body\n", &[within.clone()]);
        assert!(pass && text.starts_with("# made by: test\n# corner c (1.08 V, 125 C)\n# checked c.lib sha256 "), "{text}");
        assert!(text.ends_with("\ncapacitance: 1 figures, 1 within the bound: PASS\n"), "{text}");
        for rows in [vec![within.clone(), past.clone()], vec![past.clone(), within.clone()]] {
            let (text, pass) = report("test", &corner, &checked, "body\n", &rows);
            assert!(!pass && text.contains("Largest difference -10.01 % at c A rise.\ncapacitance: 2 figures, 1 within the bound: FAIL\n"), "{text}");
        }
        let (text, pass) = report("test", &corner, &[], "The check could not run: x\n", &[]);
        assert!(!pass && text.ends_with("The check could not run: x\ncapacitance: 0 figures, 0 within the bound: FAIL\n"), "{text}");
    }

    #[test]
    fn written_pins_read_in_farads() {
        let library = liberty::read(LIBRARY).unwrap();
        let pins = input_pins(&library, "c").unwrap();
        assert_eq!(pins.len(), 1);
        assert!((pins[0].1 - 2.1e-15).abs() < 1e-24 && (pins[0].2 - 1.9e-15).abs() < 1e-24 && (pins[0].3 - 2.0e-15).abs() < 1e-24);
        assert_eq!([row_edge(Some(true)), row_edge(Some(false)), row_edge(None)], ["rise", "fall", "plain"]);
        let femto = liberty::read(&LIBRARY.replace("(1,pf)", "(1,ff)")).unwrap();
        assert!((input_pins(&femto, "c").unwrap()[0].1 - 2.1e-18).abs() < 1e-27);
    }

    #[test]
    fn garbled_or_missing_pin_values_fail() {
        for text in [
            LIBRARY.replace("      rise_capacitance : 0.0021;\n", ""),
            LIBRARY.replace("      capacitance : 0.002;\n", ""),
            LIBRARY.replace("0.0019", "0.00x9"),
            LIBRARY.replace("0.0019", "-0.0019"),
            LIBRARY.replace("(1,pf)", "(1,nf)"),
            LIBRARY.replace("  capacitive_load_unit (1,pf);\n", ""),
            LIBRARY.replace("direction : input", "direction : output"),
        ] {
            let library = liberty::read(&text).unwrap();
            assert!(input_pins(&library, "c").is_err(), "{text}");
        }
        assert!(input_pins(&liberty::read(LIBRARY).unwrap(), "other").is_err());
    }

    #[test]
    fn the_copy_carries_the_new_values_in_the_pin_only() {
        let values = BTreeMap::from([("A".to_string(), (1.5e-15, 1.3e-15))]);
        let copy = replace_capacitance(LIBRARY, "c", &values, 1e-12).unwrap();
        let pins = input_pins(&liberty::read(&copy).unwrap(), "c").unwrap();
        assert!((pins[0].1 - 1.5e-15).abs() < 1e-21 && (pins[0].2 - 1.3e-15).abs() < 1e-21);
        assert!(copy.contains("      capacitance : 0.001400;"), "{copy}");
        assert!(copy.contains("max_capacitance : 0.3;"));
        assert_eq!(copy.lines().count(), LIBRARY.lines().count());

        let missing = BTreeMap::from([("B".to_string(), (1.5e-15, 1.3e-15))]);
        assert!(replace_capacitance(LIBRARY, "c", &missing, 1e-12).is_err());
        let short = LIBRARY.replace("      fall_capacitance : 0.0019;\n", "");
        assert!(replace_capacitance(&short, "c", &values, 1e-12).is_err());
        assert!(replace_capacitance(LIBRARY, "d", &values, 1e-12).is_err());
    }

    fn log(pairs: &[(&str, f64)]) -> Log {
        Log { values: pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect() }
    }

    #[test]
    fn charge_and_delay_turn_into_capacitance() {
        // 2 fF at 1.08 V: 2.16 fC through 10 kohm, and 10 kohm 2 fF ln 2 to the 50 % point
        let delay = OHMS * 2e-15 * std::f64::consts::LN_2;
        // 1 % of 2.16 fC over 4 ns is 5.4 nA, so 54 uV across the resistor
        let good = [("rise_drop", 2.16e-15 * OHMS), ("rise_delay", delay), ("rise_left", 53e-6), ("fall_drop", -2.16e-15 * OHMS), ("fall_delay", delay), ("fall_left", -53e-6)];
        let (rise, fall) = edges(&log(&good), 1.08, OHMS).unwrap();
        for edge in [rise, fall] {
            assert!((edge.charge - 2e-15).abs() < 1e-24 && (edge.effective - 2e-15).abs() < 1e-24);
        }

        let unsettled: Vec<_> = good.iter().map(|(n, v)| (*n, if *n == "fall_left" { -55e-6 } else { *v })).collect();
        assert!(edges(&log(&unsettled), 1.08, OHMS).is_err());
        let wrong_sign: Vec<_> = good.iter().map(|(n, v)| (*n, if *n == "rise_drop" { -v } else { *v })).collect();
        assert!(edges(&log(&wrong_sign), 1.08, OHMS).is_err());
        assert!(edges(&log(&good[1..]), 1.08, OHMS).is_err());
        let not_a_number: Vec<_> = good.iter().map(|(n, v)| (*n, if *n == "fall_delay" { f64::NAN } else { *v })).collect();
        assert!(edges(&log(&not_a_number), 1.08, OHMS).is_err());
    }

    #[test]
    fn every_pin_of_the_cells_has_a_quiet_state() {
        let cells = [
            ("sg13g2_dfrbp_1", ["clk", "d", "reset_b"].as_slice()),
            ("sg13g2_dfrbp_2", ["clk", "d", "reset_b"].as_slice()),
            ("sg13g2_sdfbbp_1", ["clk", "d", "reset_b", "scd", "sce", "set_b"].as_slice()),
            ("sg13g2_lgcp_1", ["clk", "gate"].as_slice()),
            ("sg13g2_slgcp_1", ["clk", "gate", "sce"].as_slice()),
            ("sg13g2_dlhq_1", ["d", "gate"].as_slice()),
        ];
        for (cell, inputs) in cells {
            for pin in inputs {
                let state = stimulus(cell, &pin.to_uppercase(), 1.08).unwrap();
                let mut driven: Vec<&str> = state.held.iter().map(|(name, _)| name.as_str()).chain([*pin]).collect();
                driven.sort();
                let mut all = inputs.to_vec();
                all.sort();
                assert_eq!(driven, all, "{cell} {pin}");
            }
        }
        // the clock gates rest with every input low
        for pin in ["CLK", "GATE", "SCE"] {
            let state = stimulus("sg13g2_slgcp_1", pin, 1.08).unwrap();
            assert!(!state.rests_high && state.start.level() == 0.0);
            assert!(state.held.iter().all(|(_, wave)| wave.points() == [(0.0, 0.0)]), "{pin}");
        }
        assert!(stimulus("sg13g2_lgcp_1", "D", 1.08).is_err());
        assert!(stimulus("sg13g2_lgcp_1", "SCE", 1.08).is_err());
        assert!(stimulus("sg13g2_dlhq_1", "CLK", 1.08).is_err());
    }

    // the latch is loaded with 0 and closed before the pin moves, and both
    // pins rest low, so no edge of D or GATE moves Q
    #[test]
    fn the_latch_is_closed_on_q_low_before_its_pins_move() {
        let d = stimulus("sg13g2_dlhq_1", "D", 1.08).unwrap();
        let (_, gate) = &d.held[0];
        assert_eq!((gate.points()[0].1, gate.level()), (1.08, 0.0));
        assert!(gate.last_time() < FIRST && !d.rests_high);
        let gate = stimulus("sg13g2_dlhq_1", "GATE", 1.08).unwrap();
        assert_eq!((gate.start.points()[0].1, gate.start.level()), (1.08, 0.0));
        assert!(gate.start.last_time() < FIRST && !gate.rests_high);
        assert_eq!(gate.held[0].0, "d");
        assert_eq!(gate.held[0].1.points(), vec![(0.0, 0.0)]);
    }

    // the asynchronous pins rest high, and each toggles where it cannot move Q:
    // RESET_B with Q cleared, SET_B with Q set and RESET_B released
    #[test]
    fn the_asynchronous_pins_of_the_scan_flip_flop_toggle_where_q_stays() {
        let vdd = 1.08;
        let held = |state: &Stimulus, name: &str| state.held.iter().find(|(n, _)| n == name).unwrap().1.points();
        let reset = stimulus("sg13g2_sdfbbp_1", "RESET_B", vdd).unwrap();
        assert!(reset.rests_high && reset.start.level() == vdd);
        assert_eq!(held(&reset, "set_b"), vec![(0.0, vdd)]);
        let set = stimulus("sg13g2_sdfbbp_1", "SET_B", vdd).unwrap();
        assert!(set.rests_high && set.start.points()[0].1 == 0.0 && set.start.level() == vdd);
        assert_eq!(held(&set, "reset_b"), vec![(0.0, vdd)]);
        for pin in ["CLK", "D", "SCD", "SCE"] {
            let state = stimulus("sg13g2_sdfbbp_1", pin, vdd).unwrap();
            assert!(!state.rests_high);
            assert_eq!(held(&state, "set_b"), vec![(0.0, vdd)]);
            assert_eq!(held(&state, "reset_b")[0].1, 0.0, "{pin}: Q is cleared first");
            if pin != "CLK" {
                assert_eq!(held(&state, "clk"), vec![(0.0, 0.0)]);
            }
        }
    }
}
