use super::Kind;
use super::behaviour::{self, CellModel};
use crate::cells::bench::{Bench, Measure, Point};
use crate::corner::Corner;
use crate::deck::Wave;
use crate::kit::Kit;
use crate::liberty;
use crate::pool::{Pool, PoolConfig};
use anyhow::{anyhow, bail, Context, Result};
use rand::seq::SliceRandom;
use rand::{Rng, SeedableRng};
use rand_chacha::ChaCha8Rng;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

const SCRIPT: &str = include_str!("../../synth/map.tcl");
const EQUIV: &str = include_str!("../../synth/equiv.tcl");
const TEST_ENABLE: &str = include_str!("../../synth/test_enable.v");
const DESIGN: &str = include_str!("../../tests/cases/mapping/design.sv");
const TWINS: &str = include_str!("../../tests/cases/mapping/twins.v");
const EXPECTED: &str = include_str!("../../tests/cases/mapping/expected.txt");
const YOSYS_LIMIT: Duration = Duration::from_secs(300);
const INDUCTION_STEPS: usize = 8;
const SPICE_LIMIT: Duration = Duration::from_secs(600);

/// Euler tours of the input cube in a cell trace.
pub const TOURS: usize = 4;
pub const SEED: u64 = 9;
const EVENT_PERIOD: f64 = 2e-9;
const EDGE_SLEW: f64 = 0.0966e-9;
const SAMPLE_AFTER: f64 = 1.8e-9;
const OUTPUT_LOAD: f64 = 5e-15;
const PWL_POINTS: usize = 480;

#[derive(Debug, PartialEq)]
pub struct Row {
    pub cell: String,
    pub expected: usize,
    pub mapped: usize,
}

#[derive(Debug, Default)]
pub struct Outcome {
    /// each Liberty file read, with its sha256
    pub checked: Vec<(String, String)>,
    pub rows: Vec<Row>,
    /// what the equivalence proof and the cell traces compared and found
    pub findings: Vec<String>,
    pub problems: Vec<String>,
}

pub fn run(kit: &Kit, corner_file: &Path, lib: &Path, cells: &Path, report: Option<&Path>, build: &Path, jobs: Option<usize>) -> Result<()> {
    let corner = Corner::load(corner_file, kit)?;
    let command = crate::report::command_line();
    let listed = crate::kit::read_cell_list(cells, &crate::description::known(Path::new("."))?, &kit.subcircuits()?)?;
    let result = super::all_present(&lib.join(&corner.name), &listed).and_then(|_| check(kit, &corner, lib, build, jobs));
    let text = match &result {
        Ok((libraries, outcome)) => {
            let names: Vec<String> = libraries.iter().map(|p| p.display().to_string()).collect();
            format!("{}liberty {}\n{}", super::header(&command, &corner, &outcome.checked), names.join(" "), render(outcome))
        }
        Err(error) => format!("{}fail: {error:#}\n{}", super::header(&command, &corner, &[]), super::verdict(Kind::Mapping, 0, 0).0),
    };

    crate::report::publish(&text, report)?;

    let (_, outcome) = result?;
    if !outcome.problems.is_empty() {
        bail!("the mapping check failed at {} with {} problem(s)", corner.name, outcome.problems.len());
    }
    Ok(())
}

/// Maps the design onto the corner's files in `lib`, counts the cells, proves
/// the netlist equal to the design on the cells' Liberty behaviour and
/// compares that behaviour with ngspice runs of the kit's cell netlists.
pub fn check(kit: &Kit, corner: &Corner, lib: &Path, build: &Path, jobs: Option<usize>) -> Result<(Vec<PathBuf>, Outcome)> {
    let folder = lib.join(&corner.name);
    let work = build.join("mapping").join(&corner.name);
    let libraries = liberty_files(&folder)?;
    let expected = parse_expected(EXPECTED).context("expected counts of the mapping design")?;

    let mut texts = Vec::new();
    let mut models = Vec::new();
    let mut checked = Vec::new();
    for path in &libraries {
        let text = super::read_liberty(path, corner, &mut checked)?;
        let library = liberty::read(&text).with_context(|| format!("reading {}", path.display()))?;
        models.extend(behaviour::models(&library).with_context(|| format!("reading {}", path.display()))?);
        texts.push(text);
    }
    let present = library_cells(&texts);
    let absent: Vec<&str> = expected.keys().filter(|c| !present.contains_key(*c)).map(String::as_str).collect();
    if !absent.is_empty() {
        bail!("no Liberty file of {} has {}", folder.display(), absent.join(", "));
    }

    fs::create_dir_all(&work).with_context(|| format!("run folder {}", work.display()))?;
    let work = work.canonicalize()?;
    let started = Instant::now();
    let log = yosys_map(&work, &libraries)?;
    println!("yosys ran for {:.2} s", started.elapsed().as_secs_f64());

    let stat_path = work.join("stat.txt");
    let stat = fs::read_to_string(&stat_path).with_context(|| format!("yosys wrote no {}", stat_path.display()))?;
    let mut outcome = judge(&expected, &stat, &log)?;
    outcome.checked = checked;
    for (cell, groups) in present.iter().filter(|(_, &n)| n > 1) {
        outcome.problems.push(format!("{cell} is defined {groups} times in the Liberty files of {}", folder.display()));
    }

    // netlist against design
    let cells_path = work.join("cells.v");
    fs::write(&cells_path, models.iter().map(|m| m.verilog.as_str()).collect::<String>())?;
    match prove(&work) {
        Ok(length) => outcome.findings.push(format!(
            "equivalence: mapped netlist against design.sv, cells from their Liberty ff, latch, statetable and function groups: proved (sat -tempinduct, induction length {length})"
        )),
        Err(error) => outcome.problems.push(format!("equivalence: mapped netlist against design.sv not proved: {error:#}")),
    }

    // cell behaviour against the kit netlists
    let workers = crate::pool::workers(jobs)?;
    let pool = Pool::new(PoolConfig::new(build, workers, SPICE_LIMIT))?;
    for model in &models {
        match trace_cell(kit, corner, &pool, &work, model) {
            Ok(line) => outcome.findings.push(line),
            Err(error) => outcome.problems.push(format!("function of {}: {error:#}", model.name)),
        }
    }
    Ok((libraries, outcome))
}

/// Runs the equivalence script and returns the induction length that closed the proof.
fn prove(work: &Path) -> Result<usize> {
    let steps = INDUCTION_STEPS.to_string();
    let netlist = work.join("mapped.v");
    let cells = work.join("cells.v");
    let design = work.join("design.sv");
    let twins = work.join("twins.v");
    fs::write(&twins, TWINS)?;
    let env = [
        ("NEJIT_DESIGN", design.as_os_str()),
        ("NEJIT_TWINS", twins.as_os_str()),
        ("NEJIT_CELLS", cells.as_os_str()),
        ("NEJIT_NETLIST", netlist.as_os_str()),
        ("NEJIT_STEPS", steps.as_ref()),
    ];
    let log = match yosys(work, "equiv", EQUIV, &env) {
        Ok(log) => log,
        Err(error) => {
            let text = fs::read_to_string(work.join("equiv.log")).unwrap_or_default();
            if text.contains("Reached maximum number of time steps") {
                bail!("undecided after {INDUCTION_STEPS} induction steps");
            }
            if text.contains("model found for base case: FAIL!") {
                bail!("a counterexample from reset was found, see {}", work.join("equiv.log").display());
            }
            return Err(error);
        }
    };
    proof_length(&log)
}

/// The induction length of a proof that yosys reported as proven.
pub fn proof_length(log: &str) -> Result<usize> {
    if !log.lines().any(|l| l.trim() == "Induction step proven: SUCCESS!") {
        bail!("the yosys log states no proven induction step");
    }
    let length = log
        .lines()
        .filter_map(|l| l.trim().strip_prefix("** Trying induction with length ")?.strip_suffix(" **"))
        .last()
        .ok_or_else(|| anyhow!("the yosys log states no induction length"))?;
    length.parse().map_err(|_| anyhow!("garbled induction length {length:?}"))
}

/// Input levels, one vector an event. Each event after the first toggles one
/// input, and each tour is an Euler circuit of the input cube in random order,
/// so every single-input change from every input vector comes `tours` times.
pub fn events(inputs: usize, tours: usize, seed: u64) -> Vec<Vec<bool>> {
    let mut random = ChaCha8Rng::seed_from_u64(seed);
    let vertices = 1usize << inputs;
    let mut current = random.gen_range(0..vertices);
    let mut order = vec![current];
    for _ in 0..tours {
        // Hierholzer on the directed cube, out-edges taken in shuffled order
        let mut unused: Vec<Vec<usize>> = (0..vertices).map(|_| (0..inputs).collect()).collect();
        for edges in &mut unused {
            edges.shuffle(&mut random);
        }
        let mut stack = vec![current];
        let mut circuit = Vec::new();
        while let Some(&vertex) = stack.last() {
            match unused[vertex].pop() {
                Some(bit) => stack.push(vertex ^ 1 << bit),
                None => circuit.push(stack.pop().unwrap()),
            }
        }
        circuit.reverse();
        order.extend(&circuit[1..]);
        current = *circuit.last().unwrap();
    }
    order.iter().map(|vertex| (0..inputs).map(|bit| vertex >> bit & 1 == 1).collect()).collect()
}

/// Simulates the kit netlist of a cell on the fixed-seed events and asks yosys
/// whether the Liberty model, from some starting state, gives the same outputs.
fn trace_cell(kit: &Kit, corner: &Corner, pool: &Pool, work: &Path, model: &CellModel) -> Result<String> {
    let bench = Bench::new(kit, corner, pool, Path::new("."), &model.name)?;
    let pins: Vec<String> = model.inputs.iter().chain(&model.outputs).map(|p| p.to_lowercase()).collect();
    if let Some(pin) = pins.iter().find(|p| !bench.ports.contains(p)) {
        bail!("pin {pin} is not a port of the kit's {} subcircuit", model.name);
    }
    if let Some(port) = bench.ports.iter().find(|p| !pins.contains(p) && !["vdd", "vss"].contains(&p.as_str())) {
        bail!("port {port} of the kit's {} subcircuit is no pin of its Liberty cell", model.name);
    }

    let tours = tours_a_run(model.inputs.len())?;
    let events = events(model.inputs.len(), TOURS, SEED);
    let span = (events.len() - 1) / (TOURS / tours);
    let runs: Vec<&[Vec<bool>]> = (0..TOURS / tours).map(|run| &events[run * span..=(run + 1) * span]).collect();
    let points = runs.iter().map(|run| trace_point(model, corner, run)).collect::<Vec<_>>();
    let values = bench.sweep("function", &points, 1)?;

    let mut outputs = Vec::new();
    for (run, values) in values.iter().enumerate() {
        let mut levels = vec![vec![None; model.outputs.len()]];
        for event in 1..=span {
            let mut sampled = Vec::new();
            for pin in &model.outputs {
                let name = format!("e{event}_{}", pin.to_lowercase());
                let volts = values.get(&name).copied().ok_or_else(|| anyhow!("{name} of run {run} is missing"))?;
                let level = logic_level(volts, corner.vdd).with_context(|| format!("{pin} after event {}", run * span + event))?;
                sampled.push(Some(level));
            }
            levels.push(sampled);
        }
        outputs.push(levels);
    }

    for (index, pin) in model.outputs.iter().enumerate() {
        for level in [false, true] {
            if !outputs.iter().flatten().any(|levels| levels[index] == Some(level)) {
                bail!("{pin} never settled at {} in the ngspice trace, so the trace can't judge it", u8::from(level));
            }
        }
    }

    for (run, events) in runs.iter().enumerate() {
        let outputs = &outputs[run];
        let explained = |steps: usize| -> Result<bool> {
            let script = trace_script(model, &events[..steps], &outputs[..steps]);
            let name = match steps == events.len() {
                true => format!("trace_{}_{run}", model.name),
                false => format!("trace_{}_{run}_{steps}", model.name),
            };
            model_found(&yosys(work, &name, &script, &[])?)
        };
        let Some(step) = first_unexplained(events.len(), explained)? else { continue };
        let event = step - 1;
        let changed = model.inputs.iter().enumerate().find(|(i, _)| event > 0 && events[event][*i] != events[event - 1][*i]);
        let cause = changed.map(|(i, pin)| format!(" ({pin} {})", if events[event][i] { "rises" } else { "falls" })).unwrap_or_default();
        let seen: Vec<String> = model.outputs.iter().zip(&outputs[event]).map(|(pin, level)| format!("{pin} = {}", level.map_or("-".into(), |l| u8::from(l).to_string()))).collect();
        bail!(
            "no starting state of the Liberty model gives what ngspice gave on the kit netlist up to event {}{cause}: {}",
            run * span + event,
            seen.join(", ")
        )
    }
    let split = match runs.len() {
        1 => String::new(),
        count => format!(" in {count} transients of {tours} tours from a fresh start each"),
    };
    Ok(format!(
        "function of {}: {} input events ({TOURS} tours of the input cube{split}, seed {SEED}) on the kit netlist in ngspice, outputs {} explained by the Liberty model",
        model.name,
        events.len() - 1,
        model.outputs.join(", ")
    ))
}

/// Tours of the input cube in one transient. ngspice's `alter` takes about a
/// thousand words, so an input's waveform must stay within `PWL_POINTS`;
/// a six-input cell runs its tours in two transients.
pub fn tours_a_run(inputs: usize) -> Result<usize> {
    if inputs == 0 || inputs > 6 {
        bail!("a trace of {inputs} inputs is not covered");
    }
    // every input toggles once from each vertex a tour, two points an edge
    let points = |tours: usize| 1 + 2 * tours * (1 << inputs);
    (1..=TOURS).rev().find(|&tours| TOURS % tours == 0 && points(tours) <= PWL_POINTS).ok_or_else(|| anyhow!("no tour of {inputs} inputs fits one transient"))
}

/// The transient of one run of events, sampling every output after each event but the first.
fn trace_point(model: &CellModel, corner: &Corner, events: &[Vec<bool>]) -> Point {
    let start = |event: usize| event as f64 * EVENT_PERIOD;
    let mut point = Point { tstop: start(events.len()), tmax: 20e-12, ..Default::default() };
    for (index, pin) in model.inputs.iter().enumerate() {
        let level = |event: usize| if events[event][index] { corner.vdd } else { 0.0 };
        let mut wave = Wave::new(level(0));
        for event in 1..events.len() {
            if events[event][index] != events[event - 1][index] {
                wave = wave.edge(start(event), EDGE_SLEW, level(event));
            }
        }
        point.waves.push((pin.to_lowercase(), wave));
    }
    for pin in &model.outputs {
        point.loads.push((pin.to_lowercase(), OUTPUT_LOAD));
        for event in 1..events.len() {
            point.measures.push(Measure::Value { name: format!("e{event}_{}", pin.to_lowercase()), pin: pin.to_lowercase(), at: start(event) + SAMPLE_AFTER });
        }
    }
    point
}

/// A settled output level; anything between 10 % and 90 % of the supply is an error.
pub fn logic_level(volts: f64, vdd: f64) -> Result<bool> {
    if !volts.is_finite() {
        bail!("level {volts} V is not a number");
    }
    if volts < 0.1 * vdd {
        Ok(false)
    } else if volts > 0.9 * vdd {
        Ok(true)
    } else {
        bail!("level {volts:.3} V is between 10 % and 90 % of {vdd} V")
    }
}

/// One `sat` run over the trace: the inputs of every event, and the outputs
/// where they were sampled.
pub fn trace_script(model: &CellModel, events: &[Vec<bool>], outputs: &[Vec<Option<bool>>]) -> String {
    let mut script = format!("read_verilog cells.v\nhierarchy -check -top {}\nproc\nflatten\nopt_clean\nclk2fflogic\n", model.name);
    script += &format!("sat -seq {}", events.len());
    for (event, levels) in events.iter().enumerate() {
        let step = event + 1;
        for (pin, level) in model.inputs.iter().zip(levels) {
            let _ = write!(script, " -set-at {step} {pin} {}", u8::from(*level));
        }
        for (pin, level) in model.outputs.iter().zip(&outputs[event]) {
            if let Some(level) = level {
                let _ = write!(script, " -set-at {step} {pin} {}", u8::from(*level));
            }
        }
    }
    script + "\n"
}

/// Whether the one sat run of a yosys log found a model.
pub fn model_found(log: &str) -> Result<bool> {
    let results: Vec<bool> = log
        .lines()
        .filter_map(|l| match l.trim() {
            "SAT solving finished - model found:" => Some(true),
            "SAT solving finished - no model found." => Some(false),
            _ => None,
        })
        .collect();
    match results[..] {
        [found] => Ok(found),
        _ => bail!("the yosys log gives {} sat results for one run", results.len()),
    }
}

/// The shortest prefix of `steps` that `explained` rejects, or none when the
/// whole trace is explained. Every prefix of an explained trace is
/// explained, so after the whole trace fails the prefixes are halved, one
/// sat run each rather than one for every prefix.
pub fn first_unexplained(steps: usize, mut explained: impl FnMut(usize) -> Result<bool>) -> Result<Option<usize>> {
    if explained(steps)? {
        return Ok(None);
    }
    let (mut good, mut bad) = (0, steps);
    while bad - good > 1 {
        let middle = (good + bad) / 2;
        if explained(middle)? {
            good = middle;
        } else {
            bad = middle;
        }
    }
    Ok(Some(bad))
}

pub fn liberty_files(folder: &Path) -> Result<Vec<PathBuf>> {
    let entries = fs::read_dir(folder).with_context(|| format!("Liberty folder {} is missing", folder.display()))?;
    let mut files = Vec::new();
    for entry in entries {
        let path = entry?.path();
        if path.is_file() && path.extension().is_some_and(|e| e == "lib") {
            files.push(path);
        }
    }
    files.sort();
    if files.is_empty() {
        bail!("no Liberty file in {}", folder.display());
    }
    Ok(files)
}

/// How often each cell name opens a `cell (NAME)` group.
pub fn library_cells(texts: &[String]) -> BTreeMap<String, usize> {
    let mut cells = BTreeMap::new();
    for line in texts.iter().flat_map(|t| t.lines()) {
        let Some(rest) = line.trim_start().strip_prefix("cell") else { continue };
        let Some(rest) = rest.trim_start().strip_prefix('(') else { continue };
        if let Some((name, _)) = rest.split_once(')') {
            *cells.entry(name.trim().trim_matches('"').to_string()).or_default() += 1;
        }
    }
    cells
}

fn yosys_map(work: &Path, libraries: &[PathBuf]) -> Result<String> {
    let design = work.join("design.sv");
    let stat = work.join("stat.txt");
    let netlist = work.join("mapped.v");
    let test_enable = work.join("test_enable.v");
    fs::write(&design, DESIGN)?;
    fs::write(&test_enable, TEST_ENABLE)?;

    // stale results of an earlier run must not be counted
    for old in [&stat, &netlist, &work.join("cells.v")] {
        match fs::remove_file(old) {
            Err(e) if e.kind() != ErrorKind::NotFound => return Err(e).with_context(|| format!("removing {}", old.display())),
            _ => {}
        }
    }

    // yosys runs inside the work folder
    let mut liberty = Vec::new();
    for path in libraries {
        liberty.push(path.canonicalize().with_context(|| format!("{} is missing", path.display()))?.display().to_string());
    }
    let liberty = liberty.join("\n");
    let env = [
        ("NEJIT_DESIGN", design.as_os_str()),
        ("NEJIT_TEST_ENABLE", test_enable.as_os_str()),
        ("NEJIT_LIBERTY", liberty.as_ref()),
        ("NEJIT_STAT", stat.as_os_str()),
        ("NEJIT_NETLIST", netlist.as_os_str()),
    ];
    yosys(work, "map", SCRIPT, &env)
}

/// Runs one yosys script in `work` as NAME.tcl (or NAME.ys for a plain
/// command list) and returns its log.
fn yosys(work: &Path, name: &str, script: &str, env: &[(&str, &std::ffi::OsStr)]) -> Result<String> {
    let tcl = script.starts_with("yosys -import");
    let script_path = work.join(format!("{name}.{}", if tcl { "tcl" } else { "ys" }));
    let log = work.join(format!("{name}.log"));
    fs::write(&script_path, script)?;
    match fs::remove_file(&log) {
        Err(e) if e.kind() != ErrorKind::NotFound => return Err(e).with_context(|| format!("removing {}", log.display())),
        _ => {}
    }

    let mut command = Command::new("yosys");
    command.current_dir(work).arg("-l").arg(&log).arg(if tcl { "-c" } else { "-s" }).arg(&script_path);
    for (key, value) in env {
        command.env(key, value);
    }
    let mut child = command
        .stdin(Stdio::null())
        .stdout(fs::File::create(work.join(format!("{name}.out")))?)
        .stderr(fs::File::create(work.join(format!("{name}.err")))?)
        .spawn()
        .map_err(|e| match e.kind() {
            ErrorKind::NotFound => anyhow!("yosys is not on PATH"),
            _ => anyhow!("starting yosys: {e}"),
        })?;

    let deadline = Instant::now() + YOSYS_LIMIT;
    let status = loop {
        if let Some(status) = child.try_wait()? {
            break status;
        }
        if Instant::now() > deadline {
            child.kill()?;
            child.wait()?;
            bail!("yosys timed out after {} s on {name}", YOSYS_LIMIT.as_secs());
        }
        std::thread::sleep(Duration::from_millis(20));
    };

    let text = fs::read_to_string(&log).ok();
    let error = text.as_deref().and_then(|t| t.lines().find(|l| l.starts_with("ERROR")));
    match (&text, error) {
        (_, Some(line)) => bail!("yosys failed on {name}: {line}"),
        (Some(text), None) if status.success() => Ok(text.clone()),
        (Some(_), None) => bail!("yosys failed with {status} and no ERROR line in {}", log.display()),
        (None, None) => bail!("yosys failed with {status} and wrote no log, see {}", work.join(format!("{name}.err")).display()),
    }
}

/// Reads `CELL COUNT` lines, `#` starts a comment.
pub fn parse_expected(text: &str) -> Result<BTreeMap<String, usize>> {
    let mut counts = BTreeMap::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.split('#').next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let [cell, count] = words[..] else { bail!("line {}: not a cell and a count: {line}", number + 1) };
        let count: usize = count.parse().map_err(|_| anyhow!("line {}: garbled count: {line}", number + 1))?;
        if count == 0 || counts.insert(cell.to_string(), count).is_some() {
            bail!("line {}: {cell} is listed twice or with no instance", number + 1);
        }
    }
    if counts.is_empty() {
        bail!("no expected cell");
    }
    Ok(counts)
}

/// Cell counts by type from the `stat` text of a design with one module.
pub fn cell_counts(stat: &str) -> Result<BTreeMap<String, usize>> {
    let modules = stat.lines().filter(|l| l.starts_with("=== ") && l.trim_end().ends_with(" ===")).count();
    if modules != 1 {
        bail!("stat lists {modules} modules, expected one");
    }

    let mut lines = stat.lines().skip_while(|l| !l.starts_with("=== "));
    let total = lines
        .by_ref()
        .find_map(|l| match l.split_whitespace().collect::<Vec<_>>()[..] {
            [count, "cells"] => Some(count.parse::<usize>().map_err(|_| anyhow!("garbled cell total: {l}"))),
            _ => None,
        })
        .ok_or_else(|| anyhow!("stat has no cell total"))??;

    let mut counts = BTreeMap::new();
    for line in lines.take_while(|l| !l.trim().is_empty()) {
        let [count, cell] = line.split_whitespace().collect::<Vec<_>>()[..] else { bail!("unparsed stat line: {line}") };
        let count: usize = count.parse().map_err(|_| anyhow!("garbled count in stat line: {line}"))?;
        if counts.insert(cell.to_string(), count).is_some() {
            bail!("stat lists {cell} twice");
        }
    }

    let sum: usize = counts.values().sum();
    if sum != total {
        bail!("stat counts {sum} cells by type but states a total of {total}");
    }
    Ok(counts)
}

/// Lines of a yosys log that carry a warning, from yosys itself or from the slang frontend.
pub fn warnings(log: &str) -> Vec<&str> {
    log.lines().filter(|l| l.to_ascii_lowercase().contains("warning:")).collect()
}

pub fn judge(expected: &BTreeMap<String, usize>, stat: &str, log: &str) -> Result<Outcome> {
    let counts = cell_counts(stat)?;
    let mut rows = Vec::new();
    let mut problems = Vec::new();

    for (cell, &want) in expected {
        let Some(&mapped) = counts.get(cell) else {
            problems.push(format!("no {cell} was mapped, {want} expected"));
            rows.push(Row { cell: cell.clone(), expected: want, mapped: 0 });
            continue;
        };
        if mapped != want {
            problems.push(format!("{cell}: {mapped} mapped, {want} expected"));
        }
        rows.push(Row { cell: cell.clone(), expected: want, mapped });
    }

    for (cell, &mapped) in counts.iter().filter(|(c, _)| !expected.contains_key(*c)) {
        if cell.starts_with('$') {
            problems.push(format!("{mapped} internal {cell} left unmapped"));
        } else {
            problems.push(format!("{mapped} {cell} mapped, none expected"));
        }
        rows.push(Row { cell: cell.clone(), expected: 0, mapped });
    }

    for line in warnings(log) {
        problems.push(format!("yosys log: {}", line.trim()));
    }
    Ok(Outcome { checked: Vec::new(), rows, findings: Vec::new(), problems })
}

pub fn render(outcome: &Outcome) -> String {
    let width = outcome.rows.iter().map(|r| r.cell.len()).fold("cell".len(), usize::max);
    let mut text = format!("{:<width$}  {:>8}  {:>6}\n", "cell", "expected", "mapped");
    for row in &outcome.rows {
        text += &format!("{:<width$}  {:>8}  {:>6}\n", row.cell, row.expected, row.mapped);
    }
    for finding in &outcome.findings {
        text += &format!("{finding}\n");
    }
    for problem in &outcome.problems {
        text += &format!("fail: {problem}\n");
    }
    text + &verdict(outcome).0
}

/// The verdict line and whether it passes. A count that matches and each
/// finding (the proof, a traced cell) are figures within the bound, and each
/// problem is a figure that misses; a count that differs has its problem.
pub fn verdict(outcome: &Outcome) -> (String, bool) {
    let matched = outcome.rows.iter().filter(|row| row.expected == row.mapped).count();
    let within = matched + outcome.findings.len();
    super::verdict(Kind::Mapping, within + outcome.problems.len(), within)
}

#[cfg(test)]
mod tests {
    use super::*;

    const STAT: &str = include_str!("../../tests/cases/mapping/stat.txt");
    const CLEAN_LOG: &str = "Imported 1 cell types from liberty file.\nBuild succeeded: 0 errors, 0 warnings\n    unmapped dff/dlatch cell: $_DLATCH_P_\n";

    fn expected() -> BTreeMap<String, usize> {
        parse_expected(EXPECTED).unwrap()
    }

    #[test]
    fn exact_counts_pass() {
        let outcome = judge(&expected(), STAT, CLEAN_LOG).unwrap();
        assert!(outcome.problems.is_empty(), "{:?}", outcome.problems);
        assert_eq!(outcome.rows[0], Row { cell: "sg13g2_dfrbp_1".into(), expected: 16, mapped: 16 });
        assert_eq!(outcome.rows[2], Row { cell: "sg13g2_lgcp_1".into(), expected: 2, mapped: 2 });
        assert_eq!(outcome.rows[4], Row { cell: "sg13g2_slgcp_1".into(), expected: 1, mapped: 1 });
        assert!(render(&outcome).ends_with("\nmapping: 5 figures, 5 within the bound: PASS\n"), "{}", render(&outcome));
    }

    #[test]
    fn every_problem_is_a_figure_that_misses() {
        let mut outcome = judge(&expected(), STAT, CLEAN_LOG).unwrap();
        outcome.findings = vec!["equivalence: proved".into(), "function of sg13g2_dfrbp_1: explained".into()];
        assert_eq!(verdict(&outcome), ("mapping: 7 figures, 7 within the bound: PASS\n".to_string(), true));
        outcome.problems.push("function of sg13g2_lgcp_1: GCLK never settled at 1".into());
        assert_eq!(verdict(&outcome).0, "mapping: 8 figures, 7 within the bound: FAIL\n");
        assert!(render(&outcome).ends_with("fail: function of sg13g2_lgcp_1: GCLK never settled at 1\nmapping: 8 figures, 7 within the bound: FAIL\n"));

        let short = STAT.replace("24 cells", "23 cells").replace("16   sg13g2_dfrbp_1", "15   sg13g2_dfrbp_1");
        let outcome = judge(&expected(), &short, CLEAN_LOG).unwrap();
        assert_eq!(verdict(&outcome).0, "mapping: 5 figures, 4 within the bound: FAIL\n");
        assert!(!verdict(&Outcome::default()).1);
    }

    #[test]
    fn one_short_or_one_over_fails() {
        let short = STAT.replace("24 cells", "23 cells").replace("16   sg13g2_dfrbp_1", "15   sg13g2_dfrbp_1");
        let outcome = judge(&expected(), &short, CLEAN_LOG).unwrap();
        assert_eq!(outcome.problems, ["sg13g2_dfrbp_1: 15 mapped, 16 expected"]);

        let over = STAT.replace("24 cells", "25 cells").replace("2   sg13g2_lgcp_1", "3   sg13g2_lgcp_1");
        let outcome = judge(&expected(), &over, CLEAN_LOG).unwrap();
        assert_eq!(outcome.problems, ["sg13g2_lgcp_1: 3 mapped, 2 expected"]);
    }

    #[test]
    fn a_missing_type_fails_by_name() {
        let missing = STAT.replace("24 cells", "22 cells").replace("        2   sg13g2_lgcp_1\n", "");
        let outcome = judge(&expected(), &missing, CLEAN_LOG).unwrap();
        assert_eq!(outcome.problems, ["no sg13g2_lgcp_1 was mapped, 2 expected"]);

        // a test-enabled gate mapped as a plain one shows in both counts
        let plain = STAT.replace("2   sg13g2_lgcp_1", "3   sg13g2_lgcp_1").replace("        1   sg13g2_slgcp_1\n", "");
        let outcome = judge(&expected(), &plain, CLEAN_LOG).unwrap();
        assert_eq!(outcome.problems, ["sg13g2_lgcp_1: 3 mapped, 2 expected", "no sg13g2_slgcp_1 was mapped, 1 expected"]);
    }

    #[test]
    fn garbled_stat_fails() {
        assert!(cell_counts(&STAT.replace("16   sg13g2_dfrbp_1", "1x   sg13g2_dfrbp_1")).is_err());
        assert!(cell_counts(&STAT.replace("24 cells", "26 cells")).is_err());
        assert!(cell_counts(&STAT.replace("24 cells", "cells")).is_err());
        assert!(cell_counts(&STAT.replace("2   sg13g2_lgcp_1", "2   sg13g2_lgcp_1 extra")).is_err());
        assert!(cell_counts(&format!("{STAT}=== other ===\n")).is_err());
        assert!(cell_counts("").is_err());
    }

    #[test]
    fn an_unmapped_internal_cell_fails() {
        let left = STAT.replace("24 cells", "28 cells").replace("       16   sg13g2_dfrbp_1\n", "        4   $_DFF_PN0_\n       16   sg13g2_dfrbp_1\n");
        let outcome = judge(&expected(), &left, CLEAN_LOG).unwrap();
        assert_eq!(outcome.problems, ["4 internal $_DFF_PN0_ left unmapped"]);
        assert!(render(&outcome).contains("$_DFF_PN0_              0       4"));
    }

    #[test]
    fn a_warning_line_fails() {
        let log = format!("{CLEAN_LOG}Warning: Found unsupported expression 'IQ' in pin attribute of cell sg13g2_dfrbp_1 - skipping.\n");
        let outcome = judge(&expected(), STAT, &log).unwrap();
        assert_eq!(outcome.problems.len(), 1);
        assert!(outcome.problems[0].starts_with("yosys log: Warning: Found unsupported"));
    }

    #[test]
    fn every_input_change_comes_once_a_tour() {
        for inputs in [2, 3] {
            let events = events(inputs, TOURS, SEED);
            assert_eq!(events.len(), TOURS * inputs * (1 << inputs) + 1);
            let mut seen = BTreeMap::new();
            for pair in events.windows(2) {
                let changed: Vec<usize> = (0..inputs).filter(|&i| pair[0][i] != pair[1][i]).collect();
                assert_eq!(changed.len(), 1);
                *seen.entry((pair[0].clone(), changed[0])).or_insert(0) += 1;
            }
            assert_eq!(seen.len(), inputs << inputs);
            assert!(seen.values().all(|&n| n == TOURS));
        }
        assert_eq!(events(3, TOURS, SEED), events(3, TOURS, SEED));
        assert_ne!(events(3, TOURS, SEED), events(3, TOURS, SEED + 1));
    }

    #[test]
    fn a_run_holds_whole_tours_within_the_alter_limit() {
        assert_eq!(tours_a_run(1).unwrap(), TOURS);
        assert_eq!(tours_a_run(5).unwrap(), TOURS);
        assert_eq!(tours_a_run(6).unwrap(), 2);
        assert!(tours_a_run(0).is_err());
        assert!(tours_a_run(7).is_err());

        let events = events(6, TOURS, SEED);
        let span = (events.len() - 1) / 2;
        for run in [&events[..=span], &events[span..]] {
            let mut seen = BTreeMap::new();
            for pair in run.windows(2) {
                let bit = (0..6).find(|&i| pair[0][i] != pair[1][i]).unwrap();
                *seen.entry((pair[0].clone(), bit)).or_insert(0) += 1;
            }
            assert_eq!(seen.len(), 6 << 6);
            assert!(seen.values().all(|&n| n == 2));
            for input in 0..6 {
                let edges = run.windows(2).filter(|pair| pair[0][input] != pair[1][input]).count();
                assert!(1 + 2 * edges <= PWL_POINTS);
                assert!(1 + 4 * edges > PWL_POINTS, "the whole trace would have fitted one transient");
            }
        }
    }

    #[test]
    fn levels_between_the_limits_fail() {
        assert_eq!(logic_level(0.107, 1.08).unwrap(), false);
        assert!(logic_level(0.109, 1.08).is_err());
        assert_eq!(logic_level(0.973, 1.08).unwrap(), true);
        assert!(logic_level(0.971, 1.08).is_err());
        assert!(logic_level(f64::NAN, 1.08).is_err());
    }

    #[test]
    fn one_sat_result_is_read() {
        let found = "SAT solving finished - model found:\n";
        let none = "SAT solving finished - no model found.\n";
        assert!(model_found(found).unwrap());
        assert!(!model_found(none).unwrap());
        assert!(model_found(&format!("{found}{none}")).is_err());
        assert!(model_found("").is_err());
    }

    #[test]
    fn halving_finds_the_first_unexplained_prefix() {
        for steps in [1, 2, 7, 97] {
            for first in 1..=steps {
                let mut runs = 0;
                let found = first_unexplained(steps, |prefix| {
                    runs += 1;
                    Ok(prefix < first)
                });
                assert_eq!(found.unwrap(), Some(first));
                assert!(runs <= 2 + steps.ilog2() as usize, "{runs} runs for {steps} steps");
            }
            let mut runs = 0;
            assert_eq!(first_unexplained(steps, |_| { runs += 1; Ok(true) }).unwrap(), None);
            assert_eq!(runs, 1);
        }
        assert!(first_unexplained(5, |prefix| if prefix == 5 { Ok(false) } else { bail!("yosys failed") }).is_err());
    }

    #[test]
    fn a_proof_needs_its_success_line() {
        let log = "** Trying induction with length 1 **\n** Trying induction with length 2 **\nInduction step proven: SUCCESS!\n";
        assert_eq!(proof_length(log).unwrap(), 2);
        assert!(proof_length("** Trying induction with length 8 **\nReached maximum number of time steps -> proof failed.\n").is_err());
        assert!(proof_length("Induction step proven: SUCCESS!\n").is_err());
        assert!(proof_length(&log.replace("length 2", "length two")).is_err());
    }

    #[test]
    fn a_trace_constrains_inputs_and_sampled_outputs() {
        let model = CellModel { name: "c".into(), inputs: vec!["A".into()], outputs: vec!["Y".into()], verilog: String::new() };
        let script = trace_script(&model, &[vec![false], vec![true]], &[vec![None], vec![Some(true)]]);
        assert!(script.ends_with("\nsat -seq 2 -set-at 1 A 0 -set-at 2 A 1 -set-at 2 Y 1\n"));
        assert_eq!(script.matches("sat ").count(), 1);
    }

    #[test]
    fn expected_counts_are_strict() {
        assert!(parse_expected("sg13g2_dfrbp_1 12\nsg13g2_dfrbp_1 1\n").is_err());
        assert!(parse_expected("sg13g2_dfrbp_1\n").is_err());
        assert!(parse_expected("sg13g2_dfrbp_1 0\n").is_err());
        assert!(parse_expected("# nothing\n").is_err());
    }

    #[test]
    fn liberty_cells_are_found_by_group() {
        let one = "library (x) {\n  cell (sg13g2_lgcp_1) {\n    cell_leakage_power : 1;\n".to_string();
        let other = "library (y) {\n  cell (\"sg13g2_dfrbp_1\") {\n".to_string();
        let cells = library_cells(&[one.clone(), other, one]);
        assert_eq!(cells.into_iter().collect::<Vec<_>>(), [("sg13g2_dfrbp_1".to_string(), 1), ("sg13g2_lgcp_1".to_string(), 2)]);
    }
}
