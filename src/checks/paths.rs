use super::Kind;
use crate::cells::bench::Measure;
use crate::corner::Corner;
use crate::deck::{num, render, Wave};
use crate::kit::Kit;
use crate::pool::{Job, Pool, PoolConfig, Stats};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

pub const BOUND: f64 = 0.10;

pub const VERILOG: &str = "tests/cases/paths/path.v";
pub const SPEF: &str = "tests/cases/paths/path.spef";
const SCRIPT: &str = "sta/paths.tcl";
const DECK: &str = "decks/paths.sp";

pub const CLOCK_PORT: &str = "CLK";
/// inputs that ngspice holds at 0 V and OpenSTA leaves free
const HELD_LOW: [&str; 1] = ["EN"];
pub const PERIOD: f64 = 5e-9;
pub const SLEW: f64 = 0.15e-9;
pub const LOAD: f64 = 20e-15;
const CYCLES: usize = 6;
const STEP: f64 = 5e-12;
const STA_LIMIT: Duration = Duration::from_secs(300);
const SPICE_LIMIT: Duration = Duration::from_secs(1800);

#[derive(Clone, Copy, Debug)]
pub struct Endpoint {
    pub pin: &'static str,
    pub rise: bool,
    /// edge of the clock port that launches this transition
    pub launch_rise: bool,
    /// clock cycle of the ngspice run in which it is measured
    pub cycle: usize,
}

impl Endpoint {
    const fn new(pin: &'static str, rise: bool, launch_rise: bool, cycle: usize) -> Endpoint {
        Endpoint { pin, rise, launch_rise, cycle }
    }

    pub fn edge(&self) -> &'static str {
        if self.rise {
            "rise"
        } else {
            "fall"
        }
    }

    pub fn measure_name(&self) -> String {
        format!("{}_{}", self.pin.replace('/', "_").to_lowercase(), self.edge())
    }
}

// cycle 0 sets the first flip-flop and each later cycle the next, so
// transitions are measured from cycle 1 on
pub const ENDPOINTS: [Endpoint; 46] = [
    Endpoint::new("icg1/GCLK", true, true, 1),
    Endpoint::new("icg1/GCLK", false, false, 1),
    Endpoint::new("icg2/CLK", true, true, 1),
    Endpoint::new("icg2/CLK", false, false, 1),
    Endpoint::new("icg2/GCLK", true, true, 1),
    Endpoint::new("icg2/GCLK", false, false, 1),
    Endpoint::new("icg3/GCLK", true, true, 1),
    Endpoint::new("icg3/GCLK", false, false, 1),
    Endpoint::new("ff1/CLK", true, true, 1),
    Endpoint::new("ff1/CLK", false, false, 1),
    Endpoint::new("ff2/CLK", true, true, 1),
    Endpoint::new("ff2/CLK", false, false, 1),
    Endpoint::new("ff3/CLK", true, true, 1),
    Endpoint::new("ff3/CLK", false, false, 1),
    Endpoint::new("ff4/CLK", true, true, 1),
    Endpoint::new("ff4/CLK", false, false, 1),
    Endpoint::new("ff5/CLK", true, true, 1),
    Endpoint::new("ff5/CLK", false, false, 1),
    Endpoint::new("ff6/CLK", true, true, 1),
    Endpoint::new("ff6/CLK", false, false, 1),
    Endpoint::new("ff1/Q", true, true, 1),
    Endpoint::new("ff1/Q", false, true, 2),
    Endpoint::new("ff2/D", true, true, 1),
    Endpoint::new("ff2/D", false, true, 2),
    Endpoint::new("ff2/Q", true, true, 2),
    Endpoint::new("ff2/Q", false, true, 3),
    Endpoint::new("ff3/D", true, true, 2),
    Endpoint::new("ff3/D", false, true, 3),
    Endpoint::new("ff3/Q", true, true, 3),
    Endpoint::new("ff3/Q", false, true, 4),
    Endpoint::new("ff4/D", true, true, 3),
    Endpoint::new("ff4/D", false, true, 4),
    Endpoint::new("ff4/Q", true, true, 4),
    Endpoint::new("ff4/Q", false, true, 5),
    Endpoint::new("lat1/D", true, true, 1),
    Endpoint::new("lat1/D", false, true, 2),
    Endpoint::new("lat1/Q", true, true, 1),
    Endpoint::new("lat1/Q", false, true, 2),
    Endpoint::new("ff5/D", true, true, 1),
    Endpoint::new("ff5/D", false, true, 2),
    Endpoint::new("ff5/Q", true, true, 2),
    Endpoint::new("ff5/Q", false, true, 3),
    Endpoint::new("ff6/SCD", true, true, 2),
    Endpoint::new("ff6/SCD", false, true, 3),
    Endpoint::new("ff6/Q", true, true, 3),
    Endpoint::new("ff6/Q", false, true, 4),
];

fn clock_rise_at(cycle: usize) -> f64 {
    (cycle as f64 + 0.5) * PERIOD
}

fn clock_fall_at(cycle: usize) -> f64 {
    (cycle as f64 + 1.0) * PERIOD
}

pub fn run(kit: &Kit, corner: &Path, lib: &Path, report_path: Option<&Path>, build: &Path, jobs: Option<usize>) -> Result<()> {
    let corner = Corner::load(corner, kit)?;
    let command = crate::report::command_line();

    let started = Instant::now();
    let cpu_before = children_cpu_seconds()?;
    let outcome = measure(kit, &corner, lib, build, jobs);
    let cpu = children_cpu_seconds()? - cpu_before;
    let seconds = started.elapsed().as_secs_f64();

    let (text, result) = match outcome {
        Ok((checked, body, rows, stats)) => {
            println!("ngspice: {} ran, {} cached", stats.ran, stats.cached);
            let (text, pass) = report(&command, &corner, &checked, &body, &rows);
            let misses = rows.iter().filter(|row| !row.passes()).count();
            match pass {
                true => (text, Ok(())),
                false => (text, Err(anyhow!("{misses} of {} endpoints miss the {} % bound", rows.len(), BOUND * 100.0))),
            }
        }
        Err(error) => {
            let (text, _) = report(&command, &corner, &[], &format!("The check could not run: {error:#}\n"), &[]);
            (text, Err(error))
        }
    };
    print!("{text}");
    println!("ngspice and OpenSTA: {cpu:.1} CPU s, {seconds:.1} s elapsed");

    crate::report::write(&text, report_path)?;
    result
}

/// The whole report and whether it passes: every endpoint, and at least one.
pub fn report(command: &str, corner: &Corner, checked: &[(String, String)], body: &str, rows: &[Row]) -> (String, bool) {
    let (verdict, pass) = super::verdict(Kind::Paths, rows.len(), rows.iter().filter(|row| row.passes()).count());
    let table = if rows.is_empty() { String::new() } else { table(rows) };
    (format!("{}{body}{table}{verdict}", super::header(command, corner, checked)), pass)
}

fn measure(kit: &Kit, corner: &Corner, lib: &Path, build: &Path, jobs: Option<usize>) -> Result<(Vec<(String, String)>, String, Vec<Row>, Stats)> {
    let verilog_text = fs::read_to_string(VERILOG).with_context(|| format!("path netlist {VERILOG} is missing"))?;
    let design = parse_verilog(&verilog_text).with_context(|| format!("reading {VERILOG}"))?;
    let spef_text = fs::read_to_string(SPEF).with_context(|| format!("parasitics {SPEF} is missing"))?;
    let parasitics = parse_spef(&spef_text).with_context(|| format!("reading {SPEF}"))?;
    if parasitics.design != design.name {
        bail!("{SPEF} is for design {}, the netlist is {}", parasitics.design, design.name);
    }

    let scratch = build.join("paths").join(&corner.name);
    let mut checked = Vec::new();
    for path in design_libraries(&design, &lib.join(&corner.name))? {
        super::read_liberty(&path, corner, &mut checked)?;
    }
    let (libraries, arrivals) = opensta(&design, &lib.join(&corner.name), &scratch)?;

    let subcircuits = kit.subcircuits()?;
    let circuit = build_circuit(&design, &parasitics, &subcircuits)?;
    let (spice, stats) = run_spice(kit, corner, &design, &circuit, build, &scratch, jobs)?;

    let rows = compare(&ENDPOINTS, &arrivals, &spice)?;
    let capacitors = node_capacitance(&circuit)?;
    let stated: f64 = parasitics.nets.iter().flat_map(|net| net.caps.iter().map(|(_, farads)| farads)).sum();
    let built: f64 = capacitors.values().sum();
    if (built - stated).abs() > 1e-21 {
        bail!("the ngspice circuit holds {} fF of wire capacitance, the SPEF {} fF", built * 1e15, stated * 1e15);
    }

    let mut body = String::new();
    let names: Vec<String> = libraries.iter().map(|path| path.display().to_string()).collect();
    let _ = writeln!(body, "Model sections {}.", corner.sections());
    let _ = writeln!(body, "Netlist {VERILOG} with parasitics {SPEF}, Liberty {}.", names.join(", "));
    let _ = writeln!(
        body,
        "Input transition {} ns (20 % to 80 %), clock period {} ns, output load {} fF.",
        SLEW * 1e9,
        PERIOD * 1e9,
        LOAD * 1e15
    );
    let _ = writeln!(body, "Input {} is held at 0 V in ngspice and left free in OpenSTA.", HELD_LOW.join(", "));
    let _ = writeln!(
        body,
        "Wire capacitance {:.1} fF on {} nets, one capacitor each on {} ngspice nodes.",
        built * 1e15,
        parasitics.nets.len(),
        capacitors.len()
    );
    let _ = writeln!(
        body,
        "Arrivals are in ns after the 50 % crossing of the clock port edge that launches them. OpenSTA gives its late arrival."
    );
    let _ = writeln!(body, "Endpoints are listed by the size of their error, largest first. The bound is {} % of the ngspice arrival.", BOUND * 100.0);
    let _ = writeln!(body);
    Ok((checked, body, rows, stats))
}

// verilog

#[derive(Clone, Debug, PartialEq)]
pub enum Link {
    Net(String),
    Tie(bool),
    Open,
}

#[derive(Clone, Debug)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub pins: Vec<(String, Link)>,
}

#[derive(Clone, Debug)]
pub struct Design {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Design {
    /// Pins on each net, as `instance:pin`, with the port itself on a port net.
    fn net_pins(&self) -> BTreeMap<String, BTreeSet<String>> {
        let mut nets: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
        for port in self.inputs.iter().chain(&self.outputs) {
            nets.entry(port.clone()).or_default().insert(port.clone());
        }
        for wire in &self.wires {
            nets.entry(wire.clone()).or_default();
        }
        for instance in &self.instances {
            for (pin, link) in &instance.pins {
                if let Link::Net(net) = link {
                    nets.entry(net.clone()).or_default().insert(format!("{}:{pin}", instance.name));
                }
            }
        }
        nets
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Tie(bool),
    Mark(char),
}

fn strip_comments(text: &str) -> Result<String> {
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    loop {
        let line = rest.find("//");
        let block = rest.find("/*");
        match (line, block) {
            (Some(at), other) if other.map(|b| at < b).unwrap_or(true) => {
                out.push_str(&rest[..at]);
                rest = rest[at..].find('\n').map(|end| &rest[at + end..]).unwrap_or("");
            }
            (_, Some(at)) => {
                out.push_str(&rest[..at]);
                let end = rest[at + 2..].find("*/").ok_or_else(|| anyhow!("unclosed block comment"))?;
                out.push(' ');
                rest = &rest[at + 2 + end + 2..];
            }
            _ => {
                out.push_str(rest);
                return Ok(out);
            }
        }
    }
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let text = strip_comments(text)?;
    let mut out = Vec::new();
    let bytes = text.as_bytes();
    let mut at = 0;
    let word_char = |c: u8| c.is_ascii_alphanumeric() || c == b'_' || c == b'\'';
    while at < bytes.len() {
        let c = bytes[at];
        if c.is_ascii_whitespace() {
            at += 1;
        } else if b"(),.;".contains(&c) {
            out.push(Token::Mark(c as char));
            at += 1;
        } else if word_char(c) {
            let start = at;
            while at < bytes.len() && word_char(bytes[at]) {
                at += 1;
            }
            let word = &text[start..at];
            let token = match word.to_ascii_lowercase().as_str() {
                "1'b0" => Token::Tie(false),
                "1'b1" => Token::Tie(true),
                _ if (word.as_bytes()[0].is_ascii_alphabetic() || word.starts_with('_')) && !word.contains('\'') => {
                    Token::Word(word.to_string())
                }
                _ => bail!("unsupported token `{word}`"),
            };
            out.push(token);
        } else {
            let shown = text[at..].chars().next().unwrap_or(' ');
            bail!("unsupported character `{shown}`");
        }
    }
    Ok(out)
}

struct Cursor {
    tokens: Vec<Token>,
    at: usize,
}

impl Cursor {
    fn next(&mut self) -> Result<Token> {
        let token = self.tokens.get(self.at).cloned().ok_or_else(|| anyhow!("netlist ends early"))?;
        self.at += 1;
        Ok(token)
    }

    fn word(&mut self) -> Result<String> {
        match self.next()? {
            Token::Word(word) => Ok(word),
            other => bail!("expected a name, found {other:?}"),
        }
    }

    fn mark(&mut self, mark: char) -> Result<()> {
        match self.next()? {
            Token::Mark(found) if found == mark => Ok(()),
            other => bail!("expected `{mark}`, found {other:?}"),
        }
    }

    fn at_mark(&self, mark: char) -> bool {
        self.tokens.get(self.at) == Some(&Token::Mark(mark))
    }

    fn names(&mut self, end: char) -> Result<Vec<String>> {
        let mut names = vec![self.word()?];
        while self.at_mark(',') {
            self.mark(',')?;
            names.push(self.word()?);
        }
        self.mark(end)?;
        Ok(names)
    }
}

/// Reads one flat module of named-port cell instances.
pub fn parse_verilog(text: &str) -> Result<Design> {
    let mut cursor = Cursor { tokens: tokens(text)?, at: 0 };
    if cursor.word()? != "module" {
        bail!("the netlist does not start with a module");
    }
    let name = cursor.word()?;
    cursor.mark('(')?;
    let header = cursor.names(')')?;
    cursor.mark(';')?;

    let mut design = Design { name, inputs: vec![], outputs: vec![], wires: vec![], instances: vec![] };
    loop {
        let word = cursor.word()?;
        match word.as_str() {
            "endmodule" => break,
            "input" => design.inputs.extend(cursor.names(';')?),
            "output" => design.outputs.extend(cursor.names(';')?),
            "wire" => design.wires.extend(cursor.names(';')?),
            "inout" | "reg" | "assign" | "module" | "supply0" | "supply1" => bail!("`{word}` is not supported"),
            _ => {
                let instance = instance(&mut cursor, word)?;
                design.instances.push(instance);
            }
        }
    }
    if cursor.at < cursor.tokens.len() {
        bail!("text follows endmodule");
    }

    // declarations
    let mut declared = BTreeSet::new();
    for net in design.inputs.iter().chain(&design.outputs).chain(&design.wires) {
        if !declared.insert(net.clone()) {
            bail!("{net} is declared twice");
        }
    }
    let ports: BTreeSet<&String> = design.inputs.iter().chain(&design.outputs).collect();
    if ports != header.iter().collect() || header.len() != ports.len() {
        bail!("the module header and the input and output declarations name different ports");
    }
    let mut names = BTreeSet::new();
    for instance in &design.instances {
        if !names.insert(&instance.name) {
            bail!("instance {} appears twice", instance.name);
        }
        for (pin, link) in &instance.pins {
            if let Link::Net(net) = link {
                if !declared.contains(net) {
                    bail!("{}/{pin} connects to undeclared net {net}", instance.name);
                }
            }
        }
    }
    if design.instances.is_empty() {
        bail!("module {} has no instances", design.name);
    }
    Ok(design)
}

fn instance(cursor: &mut Cursor, cell: String) -> Result<Instance> {
    let name = cursor.word()?;
    cursor.mark('(')?;
    let mut pins: Vec<(String, Link)> = Vec::new();
    loop {
        cursor.mark('.')?;
        let pin = cursor.word()?;
        cursor.mark('(')?;
        let link = match cursor.next()? {
            Token::Mark(')') => Link::Open,
            Token::Word(net) => {
                cursor.mark(')')?;
                Link::Net(net)
            }
            Token::Tie(high) => {
                cursor.mark(')')?;
                Link::Tie(high)
            }
            other => bail!("{name}/{pin}: unexpected {other:?}"),
        };
        if pins.iter().any(|(known, _)| *known == pin) {
            bail!("{name}/{pin} is connected twice");
        }
        pins.push((pin, link));
        match cursor.next()? {
            Token::Mark(',') => continue,
            Token::Mark(')') => break,
            other => bail!("{name}: expected `,` or `)`, found {other:?}"),
        }
    }
    cursor.mark(';')?;
    Ok(Instance { cell, name, pins })
}

// spef

#[derive(Clone, Debug, Default)]
pub struct WireNet {
    pub name: String,
    pub pins: BTreeSet<String>,
    pub caps: Vec<(String, f64)>,
    pub resistors: Vec<(String, String, f64)>,
}

#[derive(Clone, Debug)]
pub struct Parasitics {
    pub design: String,
    pub nets: Vec<WireNet>,
}

fn unit(words: &[&str], units: &[(&str, f64)], line: &str) -> Result<f64> {
    let [count, name] = words else { bail!("garbled unit line: {line}") };
    let count: f64 = count.parse().map_err(|_| anyhow!("garbled unit line: {line}"))?;
    let scale = units
        .iter()
        .find(|(known, _)| known.eq_ignore_ascii_case(name))
        .map(|(_, scale)| *scale)
        .ok_or_else(|| anyhow!("unsupported unit in: {line}"))?;
    Ok(count * scale)
}

fn value(word: &str, line: &str) -> Result<f64> {
    match word.parse::<f64>() {
        Ok(number) if number.is_finite() && number >= 0.0 => Ok(number),
        _ => bail!("garbled value `{word}` in: {line}"),
    }
}

/// Reads a SPEF file of ground capacitances and resistors, with `/` and `:` as dividers.
pub fn parse_spef(text: &str) -> Result<Parasitics> {
    #[derive(PartialEq)]
    enum Section {
        Header,
        Start,
        Conn,
        Cap,
        Res,
    }
    let mut section = Section::Header;
    let mut design = None;
    let (mut farads, mut ohms) = (None, None);
    let mut scales = None;
    let (mut divider, mut delimiter) = (false, false);
    let mut nets = Vec::new();
    let mut net = WireNet::default();
    let mut total = 0.0;

    for raw in text.lines() {
        let line = raw.split("//").next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words[0];
        let outside = matches!(section, Section::Header | Section::Start);
        match keyword {
            "*SPEF" | "*DATE" | "*VENDOR" | "*PROGRAM" | "*VERSION" | "*DESIGN_FLOW" | "*BUS_DELIMITER" | "*T_UNIT" | "*L_UNIT"
                if section == Section::Header => {}
            "*DESIGN" if section == Section::Header => {
                design = Some(line["*DESIGN".len()..].trim().trim_matches('"').to_string());
            }
            "*DIVIDER" if section == Section::Header => divider = words.get(1) == Some(&"/") && words.len() == 2,
            "*DELIMITER" if section == Section::Header => delimiter = words.get(1) == Some(&":") && words.len() == 2,
            "*C_UNIT" if section == Section::Header => farads = Some(unit(&words[1..], &[("FF", 1e-15), ("PF", 1e-12)], line)?),
            "*R_UNIT" if section == Section::Header => ohms = Some(unit(&words[1..], &[("OHM", 1.0), ("KOHM", 1e3)], line)?),
            "*D_NET" if outside => {
                let (Some(c_unit), Some(r_unit), Some(_), true, true) = (farads, ohms, &design, divider, delimiter) else {
                    bail!("the header needs *DESIGN, *DIVIDER /, *DELIMITER :, *C_UNIT and *R_UNIT");
                };
                scales = Some((c_unit, r_unit));
                let [_, name, sum] = words[..] else { bail!("garbled net line: {line}") };
                net = WireNet { name: name.to_string(), ..WireNet::default() };
                total = value(sum, line)? * c_unit;
                section = Section::Start;
            }
            "*CONN" if section == Section::Start => section = Section::Conn,
            "*CAP" if matches!(section, Section::Start | Section::Conn) => section = Section::Cap,
            "*RES" if matches!(section, Section::Start | Section::Conn | Section::Cap) => section = Section::Res,
            "*END" if !outside => {
                let (c_unit, _) = scales.ok_or_else(|| anyhow!("no units before net {}", net.name))?;
                let sum: f64 = net.caps.iter().map(|(_, value)| value).sum();
                if (sum - total).abs() > 1e-6 * c_unit {
                    bail!("net {} states {} fF in total but its capacitors add up to {} fF", net.name, total * 1e15, sum * 1e15);
                }
                check_net(&net)?;
                if nets.iter().any(|known: &WireNet| known.name == net.name) {
                    bail!("net {} appears twice", net.name);
                }
                nets.push(std::mem::take(&mut net));
                section = Section::Start;
            }
            "*I" | "*P" if section == Section::Conn => {
                let [_, node, direction] = words[..] else { bail!("garbled connection line: {line}") };
                if !["I", "O", "B"].contains(&direction) {
                    bail!("garbled connection line: {line}");
                }
                if (keyword == "*I") != node.contains(':') {
                    bail!("garbled connection line: {line}");
                }
                if !net.pins.insert(node.to_string()) {
                    bail!("{node} is connected twice in net {}", net.name);
                }
            }
            _ if section == Section::Cap => match words[..] {
                [_, node, size] => {
                    let (c_unit, _) = scales.ok_or_else(|| anyhow!("no units before net {}", net.name))?;
                    net.caps.push((node.to_string(), value(size, line)? * c_unit));
                }
                [_, _, _, _] => bail!("coupling capacitors are not supported: {line}"),
                _ => bail!("garbled capacitor line: {line}"),
            },
            _ if section == Section::Res => match words[..] {
                [_, from, to, size] => {
                    let (_, r_unit) = scales.ok_or_else(|| anyhow!("no units before net {}", net.name))?;
                    let size = value(size, line)? * r_unit;
                    if size <= 0.0 {
                        bail!("resistor of zero ohms: {line}");
                    }
                    net.resistors.push((from.to_string(), to.to_string(), size));
                }
                _ => bail!("garbled resistor line: {line}"),
            },
            _ => bail!("unsupported or misplaced line: {line}"),
        }
    }
    if section != Section::Start {
        bail!("the file ends without a complete net");
    }
    let design = design.ok_or_else(|| anyhow!("the header has no *DESIGN"))?;
    Ok(Parasitics { design, nets })
}

fn check_net(net: &WireNet) -> Result<()> {
    if net.pins.is_empty() || net.resistors.is_empty() {
        bail!("net {} needs connections and resistors", net.name);
    }
    let internal = |node: &str| {
        node.split_once(':')
            .map(|(owner, index)| owner == net.name && !index.is_empty() && index.bytes().all(|b| b.is_ascii_digit()))
            .unwrap_or(false)
    };
    let mut capped: BTreeSet<&str> = BTreeSet::new();
    for (node, _) in &net.caps {
        if !capped.insert(node) {
            bail!("node {node} of net {} has two capacitors", net.name);
        }
    }
    let mut nodes: BTreeSet<&str> = BTreeSet::new();
    for node in net.caps.iter().map(|(node, _)| node).chain(net.resistors.iter().flat_map(|(a, b, _)| [a, b])) {
        if !net.pins.contains(node) && !internal(node) {
            bail!("node {node} of net {} is neither a connection nor an internal node", net.name);
        }
        nodes.insert(node);
    }

    // every node reached through the resistors
    let mut reached: BTreeSet<&str> = BTreeSet::new();
    let mut queue: Vec<&str> = net.pins.first().map(String::as_str).into_iter().collect();
    while let Some(node) = queue.pop() {
        if reached.insert(node) {
            for (a, b, _) in &net.resistors {
                if a == node {
                    queue.push(b);
                }
                if b == node {
                    queue.push(a);
                }
            }
        }
    }
    for node in net.pins.iter().map(String::as_str).chain(nodes) {
        if !reached.contains(node) {
            bail!("node {node} of net {} is not connected through its resistors", net.name);
        }
    }
    Ok(())
}

// ngspice circuit

pub struct Circuit {
    pub instances: String,
    pub parasitics: String,
    /// node of every `instance/pin` and port
    pub nodes: BTreeMap<String, String>,
}

fn node_name(name: &str) -> String {
    name.to_lowercase().replace(':', "_")
}

struct Nodes {
    owners: BTreeMap<String, String>,
}

impl Nodes {
    fn claim(&mut self, node: String, owner: String) -> Result<String> {
        match self.owners.get(&node) {
            Some(known) if *known != owner => bail!("ngspice node {node} would join {known} and {owner}"),
            _ => {
                self.owners.insert(node.clone(), owner);
                Ok(node)
            }
        }
    }
}

pub fn build_circuit(design: &Design, parasitics: &Parasitics, subcircuits: &BTreeMap<String, Vec<String>>) -> Result<Circuit> {
    let net_pins = design.net_pins();
    let mut book = Nodes {
        owners: ["0", "gnd", "vdd", "vss"].iter().map(|name| (name.to_string(), "the supply".to_string())).collect(),
    };

    // wire parasitics
    let mut spef_nodes: BTreeMap<String, String> = BTreeMap::new();
    let mut spef_of: BTreeMap<String, String> = BTreeMap::new();
    let mut lines = String::new();
    for net in &parasitics.nets {
        let pins = net_pins.get(&net.name).ok_or_else(|| anyhow!("SPEF net {} is not in the netlist", net.name))?;
        if *pins != net.pins {
            bail!("SPEF net {} connects {:?}, the netlist {:?}", net.name, net.pins, pins);
        }
        let owner = format!("net {}", net.name);
        for node in net.resistors.iter().flat_map(|(a, b, _)| [a, b]).chain(net.caps.iter().map(|(node, _)| node)) {
            let spice = book.claim(node_name(node), owner.clone())?;
            if let Some(known) = spef_of.get(&spice).filter(|known| *known != node) {
                bail!("SPEF nodes {known} and {node} would share ngspice node {spice}");
            }
            spef_of.insert(spice.clone(), node.clone());
            spef_nodes.insert(node.clone(), spice);
        }
        let tag = net.name.to_lowercase();
        for (index, (a, b, ohms)) in net.resistors.iter().enumerate() {
            let _ = writeln!(lines, "r{tag}_{index} {} {} {}", spef_nodes[a], spef_nodes[b], num(*ohms));
        }
        for (index, (node, farads)) in net.caps.iter().enumerate() {
            let _ = writeln!(lines, "c{tag}_{index} {} 0 {}", spef_nodes[node], num(*farads));
        }
    }
    let wired: BTreeSet<&str> = parasitics.nets.iter().map(|net| net.name.as_str()).collect();
    let place = |book: &mut Nodes, net: &str, pin: &str| -> Result<String> {
        if wired.contains(net) {
            spef_nodes.get(pin).cloned().ok_or_else(|| anyhow!("{pin} has no node in net {net}"))
        } else {
            book.claim(node_name(net), format!("net {net}"))
        }
    };

    // instances
    let mut nodes = BTreeMap::new();
    for port in design.inputs.iter().chain(&design.outputs) {
        nodes.insert(port.clone(), place(&mut book, port, port)?);
    }
    let mut instances = String::new();
    for instance in &design.instances {
        let ports = subcircuits
            .get(&instance.cell)
            .ok_or_else(|| anyhow!("{} of {} is not in the kit's SPICE netlist", instance.cell, instance.name))?;
        for (pin, _) in &instance.pins {
            if !ports.contains(pin) || pin == "VDD" || pin == "VSS" {
                bail!("{}/{pin} is not a signal pin of {}", instance.name, instance.cell);
            }
        }
        let mut line = format!("x{}", instance.name.to_lowercase());
        for port in ports {
            let node = match port.as_str() {
                "VDD" => "vdd".to_string(),
                "VSS" => "vss".to_string(),
                _ => {
                    let link = instance
                        .pins
                        .iter()
                        .find(|(pin, _)| pin == port)
                        .map(|(_, link)| link)
                        .ok_or_else(|| anyhow!("{}/{port} is not connected in the netlist", instance.name))?;
                    match link {
                        Link::Net(net) => place(&mut book, net, &format!("{}:{port}", instance.name))?,
                        Link::Tie(true) => "vdd".to_string(),
                        Link::Tie(false) => "vss".to_string(),
                        Link::Open => book.claim(
                            format!("open_{}_{}", instance.name.to_lowercase(), port.to_lowercase()),
                            format!("open pin {}/{port}", instance.name),
                        )?,
                    }
                }
            };
            nodes.insert(format!("{}/{port}", instance.name), node.clone());
            line.push(' ');
            line.push_str(&node);
        }
        let _ = writeln!(instances, "{line} {}", instance.cell);
    }
    Ok(Circuit { instances, parasitics: lines, nodes })
}

/// Ground capacitance of every node of the parasitics. A node with two
/// capacitors would be counted twice, so it is an error.
pub fn node_capacitance(circuit: &Circuit) -> Result<BTreeMap<String, f64>> {
    let mut nodes = BTreeMap::new();
    for line in circuit.parasitics.lines().filter(|line| line.starts_with('c')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [_, node, "0", value] = words[..] else { bail!("unexpected capacitor line: {line}") };
        let farads: f64 = value.parse().map_err(|_| anyhow!("unexpected capacitor line: {line}"))?;
        if nodes.insert(node.to_string(), farads).is_some() {
            bail!("ngspice node {node} has two capacitors");
        }
    }
    Ok(nodes)
}

fn pwl_source(name: &str, node: &str, wave: &Wave) -> String {
    let points: Vec<String> = wave.points().iter().map(|(time, level)| format!("{} {}", num(*time), num(*level))).collect();
    format!("v{name} {node} 0 pwl({})\n", points.join(" "))
}

/// Sources of the input ports: the clock, the data pulse and the held inputs.
fn sources(design: &Design, circuit: &Circuit, vdd: f64) -> Result<String> {
    let mut clock = Wave::new(0.0);
    for cycle in 0..CYCLES {
        clock = clock.edge(clock_rise_at(cycle), SLEW, vdd);
        if cycle + 1 < CYCLES {
            clock = clock.edge(clock_fall_at(cycle), SLEW, 0.0);
        }
    }
    let data = Wave::new(0.0).edge(clock_fall_at(0), SLEW, vdd).edge(clock_fall_at(1), SLEW, 0.0);
    for port in HELD_LOW {
        if !design.inputs.iter().any(|input| input == port) {
            bail!("the netlist has no input port {port} to hold low");
        }
    }

    let mut text = String::new();
    for port in &design.inputs {
        let node = circuit.nodes.get(port).ok_or_else(|| anyhow!("input port {port} has no ngspice node"))?;
        if HELD_LOW.contains(&port.as_str()) {
            let _ = writeln!(text, "v{} {node} 0 0", port.to_lowercase());
        } else {
            let wave = if port == CLOCK_PORT { &clock } else { &data };
            text += &pwl_source(&port.to_lowercase(), node, wave);
        }
    }
    Ok(text)
}

fn run_spice(kit: &Kit, corner: &Corner, design: &Design, circuit: &Circuit, build: &Path, scratch: &Path, jobs: Option<usize>) -> Result<(BTreeMap<String, f64>, Stats)> {
    let template = fs::read_to_string(DECK).with_context(|| format!("deck template {DECK} is missing"))?;
    let vdd = corner.vdd;
    if !design.inputs.iter().any(|port| port == CLOCK_PORT) {
        bail!("the netlist has no input port {CLOCK_PORT}");
    }

    let sources = sources(design, circuit, vdd)?;
    let mut loads = String::new();
    for port in &design.outputs {
        let _ = writeln!(loads, "cload_{} {} 0 {}", port.to_lowercase(), circuit.nodes[port], num(LOAD));
    }

    // measures
    let clock_node = &circuit.nodes[CLOCK_PORT];
    let mut lines = String::new();
    let mut echoes = String::new();
    let mut expect = Vec::new();
    for endpoint in &ENDPOINTS {
        let node = circuit
            .nodes
            .get(endpoint.pin)
            .ok_or_else(|| anyhow!("pin {} is not in the netlist", endpoint.pin))?;
        let launch = if endpoint.launch_rise { clock_rise_at(endpoint.cycle) } else { clock_fall_at(endpoint.cycle) };
        let name = endpoint.measure_name();
        let measure = Measure::Delay {
            name: name.clone(),
            from: clock_node.clone(),
            from_rise: endpoint.launch_rise,
            to: node.clone(),
            to_rise: endpoint.rise,
            after: launch - PERIOD / 4.0,
        };
        let _ = writeln!(lines, "{}", measure.line(vdd));
        let _ = writeln!(echoes, "echo \"{name} = $&{name}\"");
        expect.push(name);
    }

    let values = [
        ("design", design.name.clone()),
        ("corner", corner.name.clone()),
        ("models", corner.model_lines(kit)),
        ("netlist", kit.cell_spice().display().to_string()),
        ("temperature", num(corner.temperature)),
        ("vdd", num(vdd)),
        ("sources", sources),
        ("instances", circuit.instances.clone()),
        ("parasitics", circuit.parasitics.clone()),
        ("loads", loads),
        ("step", num(STEP)),
        ("stop", num(CYCLES as f64 * PERIOD)),
        ("measures", lines + &echoes),
    ];
    let deck = render(&template, &values)?;
    let copy = scratch.join("deck.sp");
    fs::write(&copy, &deck).with_context(|| format!("cannot write {}", copy.display()))?;
    let pool = Pool::new(PoolConfig::new(build, crate::pool::workers(Some(jobs.unwrap_or(1)))?, SPICE_LIMIT))?;
    let job = Job { label: format!("paths {} {}", design.name, corner.name), deck, may_fail: vec![], expect: expect.clone() };
    let log = pool.run(&[job]).pop().ok_or_else(|| anyhow!("the pool returned no log"))??;

    let mut spice = BTreeMap::new();
    for name in expect {
        let value = log.get(&name).ok_or_else(|| anyhow!("{name} is missing from the ngspice log"))?;
        spice.insert(name, value);
    }
    Ok((spice, pool.stats()))
}

// opensta

/// The design read with the Liberty of each of its cells from `folder`,
/// and OpenSTA's arrivals at every endpoint pin.
pub fn opensta(design: &Design, folder: &Path, scratch: &Path) -> Result<(Vec<PathBuf>, Arrivals)> {
    let libraries = design_libraries(design, folder)?;
    fs::create_dir_all(scratch).with_context(|| format!("cannot create {}", scratch.display()))?;
    let text = run_sta(design, &libraries, scratch)?;
    let arrivals = parse_sta(&text).with_context(|| format!("OpenSTA output in {}", scratch.join("sta.log").display()))?;
    Ok((libraries, arrivals))
}

/// The Liberty file of every cell that the design instantiates.
fn design_libraries(design: &Design, folder: &Path) -> Result<Vec<PathBuf>> {
    let cells: BTreeSet<&str> = design.instances.iter().map(|instance| instance.cell.as_str()).collect();
    let libraries: Vec<PathBuf> = cells.iter().map(|cell| folder.join(format!("{cell}.lib"))).collect();
    let missing: Vec<&str> = cells.iter().zip(&libraries).filter(|(_, path)| !path.is_file()).map(|(cell, _)| *cell).collect();
    if !missing.is_empty() {
        bail!("the Liberty file of {} cell(s) of the path design is missing from {}: {}", missing.len(), folder.display(), missing.join(", "));
    }
    Ok(libraries)
}

fn run_sta(design: &Design, libraries: &[PathBuf], scratch: &Path) -> Result<String> {
    let absolute = |path: &Path| path.canonicalize().with_context(|| format!("{} is missing", path.display()));
    let script = absolute(Path::new(SCRIPT))?;
    let libraries: Vec<String> = libraries.iter().map(|path| absolute(path).map(|p| p.display().to_string())).collect::<Result<_>>()?;
    let pins: BTreeSet<&str> = ENDPOINTS.iter().map(|endpoint| endpoint.pin).collect();

    let envs = [
        ("NEJIT_LIBERTY", libraries.join("\n")),
        ("NEJIT_VERILOG", absolute(Path::new(VERILOG))?.display().to_string()),
        ("NEJIT_TOP", design.name.clone()),
        ("NEJIT_SPEF", absolute(Path::new(SPEF))?.display().to_string()),
        ("NEJIT_CLOCK", CLOCK_PORT.to_string()),
        ("NEJIT_PERIOD", num(PERIOD * 1e9)),
        ("NEJIT_SLEW", num(SLEW * 1e9)),
        ("NEJIT_LOAD", num(LOAD * 1e12)),
        ("NEJIT_PINS", pins.into_iter().collect::<Vec<_>>().join(" ")),
    ];
    run_script(&script, &envs, &scratch.join("sta.log"))
}

/// Runs an OpenSTA script with `sta -no_init -no_splash -exit`, its standard
/// output and error both into `log_path`, and returns what it printed. A
/// non-zero exit or a run past the time limit is an error.
pub fn run_script(script: &Path, envs: &[(&str, String)], log_path: &Path) -> Result<String> {
    let log = fs::File::create(log_path).with_context(|| format!("cannot create {}", log_path.display()))?;
    let log_copy = log.try_clone()?;
    let mut child = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(script)
        .envs(envs.iter().map(|(name, value)| (*name, value.as_str())))
        .stdin(Stdio::null())
        .stdout(log)
        .stderr(log_copy)
        .spawn()
        .context("cannot start OpenSTA (sta)")?;

    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().context("cannot poll OpenSTA")? {
            break status;
        }
        if started.elapsed() > STA_LIMIT {
            let _ = child.kill();
            let _ = child.wait();
            bail!("OpenSTA took longer than {} s, see {}", STA_LIMIT.as_secs(), log_path.display());
        }
        std::thread::sleep(Duration::from_millis(20));
    };
    let text = fs::read_to_string(log_path).with_context(|| format!("cannot read {}", log_path.display()))?;
    if !status.success() {
        let last = text.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("no output");
        bail!("OpenSTA ended with {status}: {last} (see {})", log_path.display());
    }
    Ok(text)
}

#[derive(Clone, Debug, PartialEq)]
pub struct ClockArrival {
    pub clock: String,
    pub clock_rise: bool,
    /// early and late arrival of the rising and the falling transition
    pub rise: Option<(Option<f64>, Option<f64>)>,
    pub fall: Option<(Option<f64>, Option<f64>)>,
}

pub type Arrivals = BTreeMap<String, Vec<ClockArrival>>;

// OpenSTA carries no early arrival through an open latch, so one side may be
// `---` on its own
fn pair(token: &str, line: &str) -> Result<Option<(Option<f64>, Option<f64>)>> {
    let side = |word: &str| -> Result<Option<f64>> {
        if word == "---" {
            return Ok(None);
        }
        match word.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(Some(value)),
            _ => bail!("garbled arrival `{token}` in: {line}"),
        }
    };
    let (early, late) = token.split_once(':').ok_or_else(|| anyhow!("garbled arrival `{token}` in: {line}"))?;
    match (side(early)?, side(late)?) {
        (None, None) => Ok(None),
        (Some(low), Some(high)) if low > high => bail!("early arrival after the late one `{token}` in: {line}"),
        (early, late) => Ok(Some((early, late))),
    }
}

/// Reads the `pin` blocks of `report_arrival` lines that sta/paths.tcl prints.
pub fn parse_sta(text: &str) -> Result<Arrivals> {
    let mut arrivals = Arrivals::new();
    let mut current: Option<String> = None;
    let mut ended = false;
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let number = index + 1;
        let lower = line.to_ascii_lowercase();
        if lower.contains("warning") {
            bail!("line {number}: OpenSTA warns: {line}");
        }
        if lower.contains("error") {
            bail!("line {number}: OpenSTA reports an error: {line}");
        }
        if line.is_empty() {
            continue;
        }
        if ended {
            bail!("line {number}: output after the end marker: {line}");
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[..] {
            ["end"] => ended = true,
            ["pin", name] => {
                if arrivals.insert(name.to_string(), Vec::new()).is_some() {
                    bail!("line {number}: pin {name} is reported twice");
                }
                current = Some(name.to_string());
            }
            [clock, edge, "r", rise, "f", fall] if clock.starts_with('(') && (edge == "^)" || edge == "v)") => {
                let pin = current.as_ref().ok_or_else(|| anyhow!("line {number}: arrival before any pin: {line}"))?;
                let entry = ClockArrival {
                    clock: clock[1..].to_string(),
                    clock_rise: edge == "^)",
                    rise: pair(rise, line).with_context(|| format!("line {number}"))?,
                    fall: pair(fall, line).with_context(|| format!("line {number}"))?,
                };
                let list = arrivals.get_mut(pin).ok_or_else(|| anyhow!("line {number}: no block for pin {pin}"))?;
                if list.iter().any(|known| known.clock == entry.clock && known.clock_rise == entry.clock_rise) {
                    bail!("line {number}: pin {pin} has two arrivals from the same clock edge");
                }
                list.push(entry);
            }
            _ => bail!("line {number}: unparsed line: {line}"),
        }
    }
    if !ended {
        bail!("the output ends without the end marker");
    }
    Ok(arrivals)
}

/// Late arrival of one transition at a pin, after the clock edge that launches it.
pub fn sta_arrival(arrivals: &Arrivals, endpoint: &Endpoint, period: f64) -> Result<f64> {
    let list = arrivals.get(endpoint.pin).ok_or_else(|| anyhow!("pin {} is missing from the OpenSTA output", endpoint.pin))?;
    let launched: Vec<&ClockArrival> = list.iter().filter(|entry| entry.clock_rise == endpoint.launch_rise).collect();
    let edge_name = if endpoint.launch_rise { "rising" } else { "falling" };
    let [entry] = launched[..] else {
        bail!("pin {} has {} arrivals from a {edge_name} clock edge, expected one", endpoint.pin, launched.len());
    };
    let transition = if endpoint.rise { entry.rise } else { entry.fall };
    let late = transition
        .and_then(|(_, late)| late)
        .ok_or_else(|| anyhow!("pin {} has no late {} arrival in OpenSTA", endpoint.pin, endpoint.edge()))?;
    let edge = if endpoint.launch_rise { 0.0 } else { period / 2.0 };
    Ok(late - edge)
}

// comparison

#[derive(Clone, Debug)]
pub struct Row {
    pub endpoint: Endpoint,
    /// ns
    pub sta: f64,
    /// ns
    pub spice: f64,
}

impl Row {
    pub fn error(&self) -> f64 {
        (self.sta - self.spice) / self.spice
    }

    pub fn passes(&self) -> bool {
        self.spice > 0.0 && self.error().abs() <= BOUND
    }
}

/// Pairs every endpoint's OpenSTA arrival with its ngspice delay in seconds.
pub fn compare(endpoints: &[Endpoint], arrivals: &Arrivals, spice: &BTreeMap<String, f64>) -> Result<Vec<Row>> {
    endpoints
        .iter()
        .map(|endpoint| {
            let name = endpoint.measure_name();
            let measured = spice.get(&name).ok_or_else(|| anyhow!("{name} is missing from the ngspice results"))?;
            Ok(Row { endpoint: *endpoint, sta: sta_arrival(arrivals, endpoint, PERIOD * 1e9)?, spice: measured * 1e9 })
        })
        .collect()
}

/// Rows by the size of their error, largest first.
pub fn by_error(rows: &[Row]) -> Vec<&Row> {
    let mut sorted: Vec<&Row> = rows.iter().collect();
    sorted.sort_by(|a, b| b.error().abs().total_cmp(&a.error().abs()));
    sorted
}

pub fn table(rows: &[Row]) -> String {
    let mut text = format!("{:<10} {:<5} {:>11} {:>11} {:>8}\n", "pin", "edge", "OpenSTA ns", "ngspice ns", "error %");
    for row in by_error(rows) {
        let _ = writeln!(
            text,
            "{:<10} {:<5} {:>11.5} {:>11.5} {:>+8.2}{}",
            row.endpoint.pin,
            row.endpoint.edge(),
            row.sta,
            row.spice,
            row.error() * 100.0,
            if row.passes() { "" } else { "  miss" }
        );
    }
    text
}

fn children_cpu_seconds() -> Result<f64> {
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    if unsafe { libc::getrusage(libc::RUSAGE_CHILDREN, &mut usage) } != 0 {
        bail!("getrusage(RUSAGE_CHILDREN) failed");
    }
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    Ok(seconds(usage.ru_utime) + seconds(usage.ru_stime))
}

#[cfg(test)]
mod tests {
    use super::*;

    const STA: &str = "pin ff1/Q\n(clk ^) r 0.50000:0.52000 f 0.40000:0.41000\npin icg/GCLK\n(clk ^) r 0.18000:0.18600 f ---:---\n(clk v) r ---:--- f 2.66000:2.66600\nend\n";

    const RISE: Endpoint = Endpoint::new("ff1/Q", true, true, 1);
    const FALL: Endpoint = Endpoint::new("icg/GCLK", false, false, 1);

    fn spice(values: &[(Endpoint, f64)]) -> BTreeMap<String, f64> {
        values.iter().map(|(endpoint, ns)| (endpoint.measure_name(), ns * 1e-9)).collect()
    }

    fn row(endpoint: Endpoint, spice_ns: f64) -> Row {
        let arrivals = parse_sta(STA).unwrap();
        compare(&[endpoint], &arrivals, &spice(&[(endpoint, spice_ns)])).unwrap().remove(0)
    }

    #[test]
    fn late_arrival_after_the_launching_edge() {
        let arrivals = parse_sta(STA).unwrap();
        assert!((sta_arrival(&arrivals, &RISE, 5.0).unwrap() - 0.52).abs() < 1e-12);
        assert!((sta_arrival(&arrivals, &FALL, 5.0).unwrap() - 0.166).abs() < 1e-12);
    }

    #[test]
    fn ten_percent_bound_in_both_directions() {
        // sta 0.52 against spice just inside and just past 10 % either way
        assert!(row(RISE, 0.52 / 1.0999).passes());
        assert!(!row(RISE, 0.52 / 1.1001).passes());
        assert!(row(RISE, 0.52 / 0.9001).passes());
        assert!(!row(RISE, 0.52 / 0.8999).passes());
        assert!(row(FALL, 0.166 / 1.0999).passes());
        assert!(!row(FALL, 0.166 / 0.8999).passes());
    }

    #[test]
    fn missing_endpoint_fails() {
        let arrivals = parse_sta(STA).unwrap();
        let absent = Endpoint::new("ff2/Q", true, true, 2);
        let error = compare(&[absent], &arrivals, &spice(&[(absent, 0.5)])).unwrap_err().to_string();
        assert!(error.contains("missing from the OpenSTA output"), "{error}");
        assert!(compare(&[RISE], &arrivals, &BTreeMap::new()).is_err());

        let no_fall_edge = STA.replace("(clk v) r ---:--- f 2.66000:2.66600\n", "");
        assert!(compare(&[FALL], &parse_sta(&no_fall_edge).unwrap(), &spice(&[(FALL, 0.166)])).is_err());
        let no_transition = STA.replace("f 0.40000:0.41000", "f ---:---");
        let fall = Endpoint::new("ff1/Q", false, true, 2);
        assert!(compare(&[fall], &parse_sta(&no_transition).unwrap(), &spice(&[(fall, 0.4)])).is_err());
    }

    #[test]
    fn garbled_output_fails() {
        assert!(parse_sta(&STA.replace("0.52000", "0.52.0")).is_err());
        assert!(parse_sta(&STA.replace("r 0.50000:0.52000", "r 0.50000")).is_err());
        assert!(parse_sta(&STA.replace("pin ff1/Q\n", "")).is_err());
        assert!(parse_sta(&STA.replace("end\n", "")).is_err());
        assert!(parse_sta(&format!("{STA}pin ff2/Q\n")).is_err());
        assert!(parse_sta(&STA.replace("pin icg/GCLK", "pin icg/GCLK extra")).is_err());
        assert!(parse_sta(&format!("Segmentation fault\n{STA}")).is_err());
    }

    // behind an open latch OpenSTA gives the late arrival alone
    #[test]
    fn late_arrival_without_an_early_one() {
        let text = STA.replace("r 0.50000:0.52000", "r ---:0.52000");
        let arrivals = parse_sta(&text).unwrap();
        assert!((sta_arrival(&arrivals, &RISE, 5.0).unwrap() - 0.52).abs() < 1e-12);

        let early_only = STA.replace("r 0.50000:0.52000", "r 0.50000:---");
        let error = sta_arrival(&parse_sta(&early_only).unwrap(), &RISE, 5.0).unwrap_err().to_string();
        assert!(error.contains("no late rise arrival"), "{error}");

        assert!(parse_sta(&STA.replace("r 0.50000:0.52000", "r 0.52001:0.52000")).is_err());
        assert!(parse_sta(&STA.replace("r 0.50000:0.52000", "r 0.52000:0.52000")).is_ok());
        assert!(parse_sta(&STA.replace("r 0.50000:0.52000", "r ---:")).is_err());
        assert!(parse_sta(&STA.replace("r 0.50000:0.52000", "r ---:nan")).is_err());
    }

    #[test]
    fn warning_line_fails() {
        let text = format!("Warning 363: paths.tcl line 1, pin 'nope/Q' not found.\n{STA}");
        let error = parse_sta(&text).unwrap_err().to_string();
        assert!(error.contains("warns"), "{error}");
        let error = parse_sta(&format!("{STA}Error 130: pin not found.\n")).unwrap_err().to_string();
        assert!(error.contains("error"), "{error}");
    }

    #[test]
    fn rows_run_from_the_largest_error_in_either_order() {
        let small = Row { endpoint: RISE, sta: 0.52, spice: 0.51 };
        let large = Row { endpoint: FALL, sta: 0.166, spice: 0.18 };
        for rows in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let sorted = by_error(&rows);
            assert_eq!(sorted[0].endpoint.pin, "icg/GCLK");
            let text = table(&rows);
            let first = text.lines().nth(1).unwrap();
            assert!(first.starts_with("icg/GCLK"), "{text}");
        }
    }

    const PATH_V: &str = include_str!("../../tests/cases/paths/path.v");
    const PATH_SPEF: &str = include_str!("../../tests/cases/paths/path.spef");

    fn kit_ports() -> BTreeMap<String, Vec<String>> {
        let ports = |names: &str| names.split(' ').map(str::to_string).collect::<Vec<_>>();
        BTreeMap::from([
            ("sg13g2_dfrbp_1".to_string(), ports("Q Q_N CLK D RESET_B VDD VSS")),
            ("sg13g2_dfrbp_2".to_string(), ports("Q Q_N CLK D RESET_B VDD VSS")),
            ("sg13g2_dlhq_1".to_string(), ports("Q D GATE VDD VSS")),
            ("sg13g2_lgcp_1".to_string(), ports("GCLK CLK GATE VDD VSS")),
            ("sg13g2_sdfbbp_1".to_string(), ports("Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS")),
            ("sg13g2_slgcp_1".to_string(), ports("GCLK CLK GATE SCE VDD VSS")),
        ])
    }

    #[test]
    fn path_netlist_and_parasitics_read() {
        let design = parse_verilog(PATH_V).unwrap();
        assert_eq!(design.instances.len(), 10);
        let cells: BTreeSet<&str> = design.instances.iter().map(|instance| instance.cell.as_str()).collect();
        assert_eq!(cells, kit_ports().keys().map(String::as_str).collect());
        let parasitics = parse_spef(PATH_SPEF).unwrap();
        assert_eq!(parasitics.design, design.name);

        // every net of the netlist has parasitics
        let nets: BTreeSet<&str> = parasitics.nets.iter().map(|net| net.name.as_str()).collect();
        let declared: BTreeSet<&str> = design.inputs.iter().chain(&design.outputs).chain(&design.wires).map(String::as_str).collect();
        assert_eq!(nets, declared);
        let wire = parasitics.nets.iter().find(|net| net.name == "q1").unwrap();
        let ohms: f64 = wire.resistors.iter().map(|(_, _, ohms)| ohms).sum();
        let farads: f64 = wire.caps.iter().map(|(_, farads)| farads).sum();
        assert!((ohms - 1500.0).abs() < 1e-9 && (farads - 26e-15).abs() < 1e-24);
    }

    #[test]
    fn circuit_places_the_wires_between_the_gates_and_flip_flops() {
        let design = parse_verilog(PATH_V).unwrap();
        let parasitics = parse_spef(PATH_SPEF).unwrap();
        let mut subcircuits = kit_ports();
        let circuit = build_circuit(&design, &parasitics, &subcircuits).unwrap();
        assert_eq!(circuit.nodes["ff1/Q"], "ff1_q");
        assert_eq!(circuit.nodes["ff2/D"], "ff2_d");
        assert_eq!(circuit.nodes["icg2/CLK"], "icg2_clk");
        assert_ne!(circuit.nodes["icg1/GCLK"], circuit.nodes["icg2/CLK"]);
        assert_eq!(circuit.nodes["CLK"], "clk");
        assert!(circuit.instances.contains("xicg1 icg1_gclk icg1_clk vdd vdd vss sg13g2_lgcp_1"), "{}", circuit.instances);
        assert!(circuit.instances.contains("xicg2 icg2_gclk icg2_clk vdd vdd vss sg13g2_lgcp_1"), "{}", circuit.instances);

        // tie-offs of the latch, the test-enabled gate and the scan flip-flop
        assert!(circuit.instances.contains("xicg3 icg3_gclk icg3_clk icg3_gate vdd vdd vss sg13g2_slgcp_1"), "{}", circuit.instances);
        assert!(circuit.instances.contains("xlat1 lat1_q lat1_d vdd vdd vss sg13g2_dlhq_1"), "{}", circuit.instances);
        assert!(
            circuit.instances.contains("xff6 ff6_q open_ff6_q_n ff6_clk vss vdd ff6_scd vdd vdd vdd vss sg13g2_sdfbbp_1"),
            "{}",
            circuit.instances
        );
        assert_ne!(circuit.nodes["lat1/D"], circuit.nodes["lat1/Q"]);
        let resistors: usize = parasitics.nets.iter().map(|net| net.resistors.len()).sum();
        assert_eq!(circuit.parasitics.lines().filter(|line| line.starts_with('r')).count(), resistors);

        subcircuits.remove("sg13g2_lgcp_1");
        assert!(build_circuit(&design, &parasitics, &subcircuits).is_err());
    }

    // every SPEF capacitor lands on its own ngspice node, exactly once
    #[test]
    fn every_node_of_the_circuit_is_counted_once() {
        let design = parse_verilog(PATH_V).unwrap();
        let parasitics = parse_spef(PATH_SPEF).unwrap();
        let circuit = build_circuit(&design, &parasitics, &kit_ports()).unwrap();
        let built = node_capacitance(&circuit).unwrap();

        let mut stated = 0.0;
        let mut count = 0;
        for net in &parasitics.nets {
            for (node, farads) in &net.caps {
                let spice = node_name(node);
                assert!((built[&spice] - farads).abs() < 1e-24, "{} holds {:e} F, the SPEF {node} {farads:e} F", spice, built[&spice]);
                stated += farads;
                count += 1;
            }
        }
        assert_eq!(built.len(), count);
        assert!((built.values().sum::<f64>() - stated).abs() < 1e-24);
        assert!((stated - 145e-15).abs() < 1e-24);

        // every pin of a wired net sits on its own SPEF node
        for net in &parasitics.nets {
            for pin in &net.pins {
                let key = pin.replace(':', "/");
                assert_eq!(circuit.nodes[&key], node_name(pin), "{pin}");
            }
        }

        // a pin of one net in another net's section
        let foreign = PATH_SPEF.replace("3 ff3:D 4\n", "3 ff3:D 4\n4 ff2:D 1\n").replace("*D_NET q2 16", "*D_NET q2 17");
        let error = parse_spef(&foreign).unwrap_err().to_string();
        assert!(error.contains("neither a connection nor an internal node"), "{error}");

        // a node with two capacitors, and an internal node of another net
        let twice = PATH_SPEF.replace("3 ff3:D 4\n", "3 ff3:D 4\n4 ff3:D 1\n").replace("*D_NET q2 16", "*D_NET q2 17");
        assert!(parse_spef(&twice).unwrap_err().to_string().contains("two capacitors"));
        let borrowed = PATH_SPEF.replace("3 ff3:D 4\n", "3 ff3:D 4\n4 q1:1 1\n").replace("*D_NET q2 16", "*D_NET q2 17");
        assert!(parse_spef(&borrowed).is_err());

        // two SPEF names of one net on a single ngspice node
        let mut merged = parse_spef(PATH_SPEF).unwrap();
        let q1 = merged.nets.iter_mut().find(|net| net.name == "q1").unwrap();
        q1.caps.push(("Q1:1".to_string(), 1e-15));
        q1.resistors.push(("q1:1".to_string(), "Q1:1".to_string(), 10.0));
        let error = build_circuit(&design, &merged, &kit_ports()).err().unwrap().to_string();
        assert!(error.contains("would share ngspice node q1_1"), "{error}");

        // a capacitor written twice into the deck
        let doubled = Circuit { parasitics: format!("{}cextra ff1_q 0 1e-15\n", circuit.parasitics), instances: String::new(), nodes: BTreeMap::new() };
        assert!(node_capacitance(&doubled).unwrap_err().to_string().contains("two capacitors"));
    }

    #[test]
    fn enable_is_held_low_and_the_data_port_pulses() {
        let design = parse_verilog(PATH_V).unwrap();
        let parasitics = parse_spef(PATH_SPEF).unwrap();
        let circuit = build_circuit(&design, &parasitics, &kit_ports()).unwrap();
        let text = sources(&design, &circuit, 1.08).unwrap();
        assert_eq!(text.lines().count(), 3, "{text}");
        assert!(text.contains("ven en 0 0\n"), "{text}");
        assert!(text.lines().any(|line| line.starts_with("vdin din 0 pwl(")), "{text}");
        assert!(text.lines().any(|line| line.starts_with("vclk clk 0 pwl(")), "{text}");

        // a netlist without the held port
        let mut without = design.clone();
        without.inputs.retain(|port| port != "EN");
        let error = sources(&without, &circuit, 1.08).unwrap_err().to_string();
        assert!(error.contains("no input port EN"), "{error}");
    }

    #[test]
    fn garbled_netlists_fail() {
        let text = include_str!("../../tests/cases/paths/path.v");
        assert!(parse_verilog(&text.replace("wire q1;", "")).is_err());
        assert!(parse_verilog(&text.replace(".D(q1)", ".D(q1[0])")).is_err());
        assert!(parse_verilog(&text.replace("endmodule", "")).is_err());
        let spef = include_str!("../../tests/cases/paths/path.spef");
        assert!(parse_spef(&spef.replace("q1 26", "q1 25")).is_err());
        assert!(parse_spef(&spef.replace("2 q1:1 ff2:D 500", "")).is_err());
        assert!(parse_spef(&spef.replace("*END", "")).is_err());
    }

    #[test]
    fn the_report_passes_only_with_every_endpoint_within_the_bound() {
        let corner = Corner::parse("name = \"c\"\nmos = \"mos_ss\"\ntemperature = 125\nsupply_fraction = 0.9\nready = true\n", 1.2).unwrap();
        let checked = [("a.lib".to_string(), "0".repeat(64))];
        let within = Row { endpoint: RISE, sta: 0.5499, spice: 0.5 };
        let past = Row { endpoint: FALL, sta: 0.5501, spice: 0.5 };
        let (text, pass) = report("test", &corner, &checked, "body\n", &[within.clone()]);
        assert!(pass && text.starts_with("# made by: test\n# corner c (1.08 V, 125 C)\n# checked a.lib sha256 "), "{text}");
        assert!(text.ends_with("\npaths: 1 figures, 1 within the bound: PASS\n"), "{text}");
        for rows in [vec![within.clone(), past.clone()], vec![past.clone(), within.clone()]] {
            let (text, pass) = report("test", &corner, &checked, "body\n", &rows);
            assert!(!pass && text.ends_with("\npaths: 2 figures, 1 within the bound: FAIL\n"), "{text}");
        }
        let (text, pass) = report("test", &corner, &[], "The check could not run: no OpenSTA\n", &[]);
        assert!(!pass && text.ends_with("The check could not run: no OpenSTA\npaths: 0 figures, 0 within the bound: FAIL\n"), "{text}");
    }
}
