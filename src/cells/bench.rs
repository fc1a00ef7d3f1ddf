use crate::corner::Corner;
use crate::description::Description;
use crate::deck::{num, pwl_vector, render, Wave};
use crate::kit::Kit;
use crate::parse::Log;
use crate::pool::{Job, Pool};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug)]
pub enum Measure {
    /// 50 % to 50 %, first crossings after `after`
    Delay { name: String, from: String, from_rise: bool, to: String, to_rise: bool, after: f64 },
    /// 20 % to 80 % of the supply, first transition after `after`
    Slew { name: String, pin: String, rise: bool, after: f64 },
    /// charge drawn from the VDD source over a window
    Charge { name: String, from: f64, to: f64 },
    /// charge into one input's source over a window
    PinCharge { name: String, pin: String, from: f64, to: f64 },
    Peak { name: String, pin: String, from: f64, to: f64, highest: bool },
    Value { name: String, pin: String, at: f64 },
}

impl Measure {
    pub fn name(&self) -> &str {
        match self {
            Measure::Delay { name, .. }
            | Measure::Slew { name, .. }
            | Measure::Charge { name, .. }
            | Measure::PinCharge { name, .. }
            | Measure::Peak { name, .. }
            | Measure::Value { name, .. } => name,
        }
    }

    pub fn line(&self, vdd: f64) -> String {
        let edge = |rise: bool| if rise { "rise" } else { "fall" };
        let half = num(vdd / 2.0);
        match self {
            Measure::Delay { name, from, from_rise, to, to_rise, after } => format!(
                "meas tran {name} trig v({from}) val={half} td={td} {} =1 targ v({to}) val={half} td={td} {}=1",
                edge(*from_rise),
                edge(*to_rise),
                td = num(*after)
            )
            .replace(" =1", "=1"),
            Measure::Slew { name, pin, rise, after } => {
                let (first, second) = if *rise { (0.2, 0.8) } else { (0.8, 0.2) };
                format!(
                    "meas tran {name} trig v({pin}) val={} td={td} {e}=1 targ v({pin}) val={} td={td} {e}=1",
                    num(first * vdd),
                    num(second * vdd),
                    td = num(*after),
                    e = edge(*rise)
                )
            }
            Measure::Charge { name, from, to } => {
                format!("meas tran {name} integ i(vvdd) from={} to={}", num(*from), num(*to))
            }
            Measure::PinCharge { name, pin, from, to } => {
                format!("meas tran {name} integ i(v{pin}) from={} to={}", num(*from), num(*to))
            }
            Measure::Peak { name, pin, from, to, highest } => format!(
                "meas tran {name} {} v({pin}) from={} to={}",
                if *highest { "max" } else { "min" },
                num(*from),
                num(*to)
            ),
            Measure::Value { name, pin, at } => format!("meas tran {name} find v({pin}) at={}", num(*at)),
        }
    }
}

/// One transient of a sweep deck.
#[derive(Clone, Debug, Default)]
pub struct Point {
    pub waves: Vec<(String, Wave)>,
    pub loads: Vec<(String, f64)>,
    pub tstop: f64,
    pub tmax: f64,
    pub measures: Vec<Measure>,
}

/// Where the bracket of a search starts.
#[derive(Clone, Debug)]
pub enum Start {
    /// around the limit of the point before it in the deck, or the table's
    /// guess for the first, with the wide bracket
    Chained,
    /// a bracket of the given width around an estimate
    Near { guess: f64, width: f64 },
    /// a refinement centre: the first bracket is the estimate plus and minus
    /// the bound, and a centre whose first bracket holds is accepted unclosed
    Centre { estimate: f64, bound: f64 },
    /// another start of a table at the greatest limit found so far: one
    /// trial at `at`, accepted where it passes, else a bracket of `width`
    /// from `at` upward
    Over { at: f64, width: f64 },
}

/// A constraint or pulse-width search at one table point.
#[derive(Clone, Debug)]
pub struct SearchPoint {
    pub params: Vec<(String, f64)>,
    pub start: Start,
    /// relaxed value of the reference measure, shared between points
    pub reference: Option<f64>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Found {
    Limit(f64),
    /// a centre that met the definition at its estimate plus the bound and
    /// missed it at the estimate minus the bound
    Accepted,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Outcome {
    pub found: Found,
    pub trials: usize,
}

/// What the search deck of one table runs at each trial.
#[derive(Clone, Debug)]
pub struct Search {
    /// source lines written in terms of `offset` and the table's parameters
    pub sources: String,
    pub params: Vec<(String, f64)>,
    pub loads: Vec<(String, f64)>,
    pub tstop: String,
    pub tmax: f64,
    /// measures of the relaxed run, ending in a vector `reference`; none for
    /// an arc judged on a level alone
    pub reference: Vec<String>,
    /// parameters that the relaxed run depends on; points that agree on them
    /// share one reference run
    pub reference_params: Vec<String>,
    /// measures of a trial, ending in vectors `pass` (1 or 0), `margin`
    /// (below 0 exactly where the trial passes) and `lost` (1 where the
    /// margin means nothing)
    pub trial: Vec<String>,
    /// measures that a trial may miss, a missed one failing the trial
    pub may_fail: Vec<String>,
    pub relaxed: f64,
    pub guess: f64,
    /// least offset a trial may take, where the stimulus stays well formed
    pub floor: f64,
    /// (edge, earliest): the constrained ramp, centred at `edge + offset`,
    /// must start after `earliest`, where an earlier edge of the same pin
    /// ends, so a slow constrained slew raises the floor
    pub ramp_after: Option<(f64, f64)>,
}

impl Search {
    /// The floor at one point. Below it the ramp of a slow constrained slew
    /// would start before the pin's earlier edge ends, and ngspice would be
    /// given PWL times that do not increase.
    pub fn point_floor(&self, params: &[(String, f64)]) -> Result<f64> {
        let Some((edge, earliest)) = self.ramp_after else { return Ok(self.floor) };
        let slew = params.iter().find(|(name, _)| name == "slew_c").map(|(_, value)| *value).ok_or_else(|| anyhow!("the point sets no slew_c, which its floor needs"))?;
        Ok(self.floor.max(earliest - edge + slew / 1.2))
    }

    /// The values of the reference parameters at a point, in their order.
    pub fn reference_key(&self, params: &[(String, f64)]) -> Result<Vec<(String, f64)>> {
        self.reference_params
            .iter()
            .map(|name| {
                params
                    .iter()
                    .find(|(n, _)| n == name)
                    .cloned()
                    .ok_or_else(|| anyhow!("the point sets no {name}, which its reference run needs"))
            })
            .collect()
    }
}

pub struct Bench<'a> {
    pub kit: &'a Kit,
    pub corner: &'a Corner,
    pub pool: &'a Pool,
    pub cell: String,
    pub description: Description,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub decks: PathBuf,
}

/// Width to which a constraint bracket is closed. The centre bound of
/// refinement is 1 ps, so the limits must be finer than that: at 1 ps their
/// rounding alone split flat parts of hold tables until the grid was full.
pub const RESOLUTION: f64 = 0.25e-12;
/// Widest bracket that counts as closed, in the deck and in the log alike.
/// The 0.1 % keeps a bracket of one resolution, rounded in the deck's sums,
/// from taking another step.
pub const CLOSED: f64 = RESOLUTION * 1.001;
/// Trials that may close a proved bracket.
pub const STEPS: usize = 18;
pub const BRACKET: f64 = 0.256e-9;
/// Starting bracket around an estimate from the table, as a multiple of the
/// centre bound at the estimate, with its least and greatest width.
pub const ESTIMATE_BRACKET: f64 = 4.0;
pub const LEAST_BRACKET: f64 = 4e-12;
pub const NEAR_BRACKET: f64 = 16e-12;
pub const SHIFTS: usize = 10;

impl<'a> Bench<'a> {
    /// A bench for the cell described by `cells/CELL.toml` under `root`.
    pub fn new(kit: &'a Kit, corner: &'a Corner, pool: &'a Pool, root: &Path, cell: &str) -> Result<Bench<'a>> {
        let subcircuits = kit.subcircuits()?;
        let description = Description::load(root, cell, &subcircuits)?;
        let ports = description.pins.iter().map(|p| p.name.to_lowercase()).collect();
        let inputs = description.inputs();
        Ok(Bench { kit, corner, pool, cell: cell.to_string(), description, ports, inputs, decks: root.join("decks") })
    }

    /// A progress line for a finished step of the cell.
    pub fn progress(&self, step: &str) {
        self.pool.progress(&format!("{} {} {step}", self.corner.name, self.cell));
    }

    fn template(&self, name: &str) -> Result<String> {
        let path = self.decks.join(name);
        std::fs::read_to_string(&path).with_context(|| format!("deck template {} is missing", path.display()))
    }

    fn common(&self, procedure: &str) -> Vec<(&'static str, String)> {
        vec![
            ("procedure", procedure.to_string()),
            ("cell", self.cell.clone()),
            ("corner", self.corner.name.clone()),
            ("models", self.corner.model_lines(self.kit)),
            ("netlist", self.kit.cell_spice().display().to_string()),
            ("temperature", num(self.corner.temperature)),
            ("vdd", num(self.corner.vdd)),
            ("ports", self.ports.join(" ")),
        ]
    }

    fn load_lines(&self, loads: &[(String, f64)]) -> String {
        let mut text = String::new();
        for (pin, farads) in loads {
            let _ = writeln!(text, "cload_{pin} {pin} 0 {}", num(*farads));
        }
        text
    }

    /// Sweep decks of `chunk` points each; every point's measures come back by name.
    pub fn sweep(&self, procedure: &str, points: &[Point], chunk: usize) -> Result<Vec<BTreeMap<String, f64>>> {
        let template = self.template("sweep.sp")?;
        let vdd = self.corner.vdd;
        let mut jobs = Vec::new();
        for (block, group) in points.chunks(chunk.max(1)).enumerate() {
            let first = &group[0];
            let mut sources = String::new();
            for pin in &self.inputs {
                let _ = writeln!(sources, "v{pin} {pin} 0 pwl(0 0 1 0)");
            }
            let loads = self.load_lines(&first.loads);
            let (body, expect) = sweep_body(&self.inputs, group, block * chunk, vdd)
                .with_context(|| format!("{procedure} of {}", self.cell))?;
            let mut values = self.common(procedure);
            values.push(("sources", sources));
            values.push(("loads", loads));
            values.push(("body", body));
            let deck = render(&template, &values)?;
            jobs.push(Job {
                label: format!("{procedure} {} {} block {block}", self.cell, self.corner.name),
                deck,
                may_fail: vec![],
                expect,
            });
        }
        let logs = self.pool.run(&jobs);
        let mut out = Vec::with_capacity(points.len());
        for (block, log) in logs.into_iter().enumerate() {
            let log = log.with_context(|| format!("{procedure} of {} at {}", self.cell, self.corner.name))?;
            let start = block * chunk;
            let end = (start + chunk).min(points.len());
            for index in start..end {
                let mut values = BTreeMap::new();
                for measure in &points[index].measures {
                    let name = format!("p{index}_{}", measure.name());
                    let value = log.get(&name).ok_or_else(|| anyhow!("{name} is missing from the log of {}", jobs[block].label))?;
                    if !value.is_finite() {
                        bail!("{name} is not a number in {}", jobs[block].label);
                    }
                    values.insert(measure.name().to_string(), value);
                }
                out.push(values);
            }
        }
        Ok(out)
    }

    /// The deck that runs the bracketed search at each point, in order.
    pub fn search_job(&self, label: &str, search: &Search, points: &[SearchPoint], steps: usize) -> Result<Job> {
        let body = search_body(&self.template("search_point.sp")?, &self.template("search_over.sp")?, search, points, steps)?;
        self.search_deck(label, search, body)
    }

    fn search_deck(&self, label: &str, search: &Search, (body, expect): (String, Vec<String>)) -> Result<Job> {
        let template = self.template("search.sp")?;
        let params = search
            .params
            .iter()
            .map(|(name, value)| format!("{name}={}", num(*value)))
            .collect::<Vec<_>>()
            .join(" ");
        let mut values = self.common(label);
        values.push(("offset", num(search.relaxed)));
        values.push(("params", params));
        values.push(("sources", search.sources.clone()));
        values.push(("loads", self.load_lines(&search.loads)));
        values.push(("body", body));
        Ok(Job {
            label: format!("{label} {} {}", self.cell, self.corner.name),
            deck: render(&template, &values)?,
            may_fail: search.may_fail.clone(),
            expect,
        })
    }

    /// Runs several searches side by side, one deck each.
    pub fn searches(&self, searches: &[(String, Search, Vec<SearchPoint>)]) -> Result<Vec<Vec<Outcome>>> {
        let jobs = searches
            .iter()
            .map(|(label, search, points)| self.search_job(label, search, points, STEPS))
            .collect::<Result<Vec<_>>>()?;
        let logs = self.pool.run(&jobs);
        let mut out = Vec::new();
        for ((job, log), (_, _, points)) in jobs.iter().zip(logs).zip(searches) {
            let log = log.with_context(|| job.label.clone())?;
            out.push(search_outcomes(&job.label, &log, points)?);
        }
        Ok(out)
    }

    /// Relaxed runs of a search, one for each set of reference parameters, in one deck.
    pub fn references(&self, label: &str, search: &Search, keys: &[Vec<(String, f64)>]) -> Result<Vec<f64>> {
        if search.reference.is_empty() {
            bail!("{label} has no reference measure");
        }
        let template = self.template("reference_point.sp")?;
        let mut body = String::new();
        let mut expect = Vec::new();
        for (index, key) in keys.iter().enumerate() {
            let mut alter = String::new();
            for (name, value) in key {
                let _ = writeln!(alter, "alterparam {name} = {}", num(*value));
            }
            let name = format!("r{index}");
            body.push_str(&render(
                &template,
                &[
                    ("point", name.clone()),
                    ("alter", alter),
                    ("relaxed", num(search.relaxed)),
                    ("tstep", num(search.tmax)),
                    ("tstop", search.tstop.clone()),
                    ("tmax", num(search.tmax)),
                    ("reference", search.reference.join("\n")),
                ],
            )?);
            expect.push(format!("{name}_reference"));
        }
        let mut job = self.search_deck(label, search, (body, expect))?;
        job.may_fail.clear();
        let log = self.pool.run(std::slice::from_ref(&job)).pop().ok_or_else(|| anyhow!("no log for {}", job.label))?;
        let log = log.with_context(|| job.label.clone())?;
        (0..keys.len())
            .map(|index| {
                let value = log.get(&format!("r{index}_reference")).ok_or_else(|| anyhow!("r{index}_reference is missing from {}", job.label))?;
                if !value.is_finite() || value <= 0.0 {
                    bail!("{}: reference {index} is {value:e}", job.label);
                }
                Ok(value)
            })
            .collect()
    }
}

/// The `.control` lines of a search deck, and the values its log must hold.
/// A point of `Start::Over` wraps its search in `over_template`.
pub fn search_body(point_template: &str, over_template: &str, search: &Search, points: &[SearchPoint], steps: usize) -> Result<(String, Vec<String>)> {
    let mut body = String::new();
    let _ = writeln!(body, "setplot const\nlet guess = {}", num(search.guess));
    let mut expect = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let mut alter = String::new();
        for (name, value) in &point.params {
            let _ = writeln!(alter, "alterparam {name} = {}", num(*value));
        }
        let reference = match (point.reference, search.reference.is_empty()) {
            (Some(value), false) => format!("let reference = {}", num(value)),
            (None, true) => String::new(),
            (Some(_), true) => bail!("point {index} carries a reference that its search does not use"),
            (None, false) => bail!("point {index} has no reference run"),
        };
        let (bracket, accept) = match point.start {
            Start::Chained => (format!("let step = {}\nlet low = guess - step / 2\nlet high = guess + step / 2", num(BRACKET)), 0),
            Start::Near { guess, width } => {
                if !(width > 0.0) {
                    bail!("point {index}: a bracket needs a positive width");
                }
                (format!("let step = {}\nlet low = {} - step / 2\nlet high = {} + step / 2", num(width), num(guess), num(guess)), 0)
            }
            Start::Centre { estimate, bound } => {
                if !(bound > 0.0) {
                    bail!("point {index}: a centre needs a positive bound");
                }
                (format!("let step = {}\nlet low = {}\nlet high = {}", num(2.0 * bound), num(estimate - bound), num(estimate + bound)), 1)
            }
            Start::Over { at, width } => {
                if !(width > 0.0) {
                    bail!("point {index}: a bracket needs a positive width");
                }
                (format!("let step = {}\nlet low = {}\nlet high = {}", num(width), num(at), num(at + width)), 0)
            }
        };
        let name = format!("s{index}");
        let block = render(
            point_template,
            &[
                ("point", name.clone()),
                ("alter", alter.clone()),
                ("reference", reference.clone()),
                ("bracket", bracket),
                ("accept", accept.to_string()),
                ("tstep", num(search.tmax)),
                ("tstop", search.tstop.clone()),
                ("tmax", num(search.tmax)),
                ("trial", trial_lines(search)),
                ("shifts", SHIFTS.to_string()),
                ("steps", steps.to_string()),
                ("resolution", num(CLOSED)),
                ("least", num(RESOLUTION)),
                ("floor", num(search.point_floor(&point.params)?)),
            ],
        )?;
        match point.start {
            Start::Over { at, .. } => {
                let values = [("point", name.clone()), ("alter", alter), ("reference", reference), ("at", num(at)), ("tstep", num(search.tmax)), ("tstop", search.tstop.clone()), ("tmax", num(search.tmax)), ("trial", trial_lines(search)), ("search", block)];
                body.push_str(&render(over_template, &values)?);
            }
            _ => body.push_str(&block),
        }
        for suffix in ["proved", "accepted", "limit", "width", "trials"] {
            expect.push(format!("{name}_{suffix}"));
        }
    }
    Ok((body, expect))
}

fn trial_lines(search: &Search) -> String {
    search.trial.iter().map(|l| format!("  {l}")).collect::<Vec<_>>().join("\n")
}

/// The `.control` lines of a sweep deck: every point alters the sources and
/// loads, runs its transient, prints its measures and frees its vectors.
pub fn sweep_body(inputs: &[String], points: &[Point], first_index: usize, vdd: f64) -> Result<(String, Vec<String>)> {
    let mut body = String::new();
    let mut expect = Vec::new();
    for (offset, point) in points.iter().enumerate() {
        let index = first_index + offset;
        let _ = writeln!(body, "* point {index}");
        for pin in inputs {
            let wave = point
                .waves
                .iter()
                .find(|(name, _)| name == pin)
                .ok_or_else(|| anyhow!("point {index} does not drive {pin}"))?;
            let _ = writeln!(body, "alter @v{pin}[pwl] = {}", pwl_vector(&wave.1.points()));
        }
        for (pin, farads) in &point.loads {
            let _ = writeln!(body, "alter cload_{pin} = {}", num(*farads));
        }
        let _ = writeln!(body, "tran {} {} 0 {}", num(point.tmax), num(point.tstop), num(point.tmax));
        for measure in &point.measures {
            let _ = writeln!(body, "{}", measure.line(vdd));
        }
        for measure in &point.measures {
            let name = format!("p{index}_{}", measure.name());
            let _ = writeln!(body, "echo \"{name} = $&{}\"", measure.name());
            expect.push(name);
        }
        let _ = writeln!(body, "destroy all");
    }
    Ok((body, expect))
}

/// Why a search failed its point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Gate {
    /// no passing and failing trial within `SHIFTS` shifts of the bracket
    Unproved { trials: usize },
    /// proved, but left wider than `CLOSED` when its steps ran out
    Unclosed { width: f64, trials: usize },
}

/// A point whose search failed, with where it lies.
#[derive(Clone, Debug, PartialEq)]
pub struct SearchFailure {
    pub label: String,
    pub params: Vec<(String, f64)>,
    pub gate: Gate,
}

impl SearchFailure {
    /// The point's parameters, slews in ns.
    pub fn at(&self) -> String {
        self.params.iter().map(|(name, value)| format!("{name} {:.4} ns", value * 1e9)).collect::<Vec<_>>().join(", ")
    }

    pub fn reason(&self) -> String {
        match self.gate {
            Gate::Unproved { trials } => format!("found no passing and failing offsets within {SHIFTS} shifts ({trials} trials)"),
            Gate::Unclosed { width, trials } => {
                format!("closed only to {:.4} ps in {trials} trials, wider than {:.2} ps", width * 1e12, RESOLUTION * 1e12)
            }
        }
    }
}

impl std::fmt::Display for SearchFailure {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self.at().as_str() {
            "" => write!(f, "{}: {}", self.label, self.reason()),
            at => write!(f, "{}: the point at {at} {}", self.label, self.reason()),
        }
    }
}

impl std::error::Error for SearchFailure {}

/// What each search of a deck found. A bracket that was never proved, or
/// not closed to `CLOSED`, fails its point with a `SearchFailure`.
pub fn search_outcomes(label: &str, log: &Log, points: &[SearchPoint]) -> Result<Vec<Outcome>> {
    let mut outcomes = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let get = |suffix: &str| {
            log.get(&format!("s{index}_{suffix}"))
                .ok_or_else(|| anyhow!("s{index}_{suffix} is missing from {label}"))
        };
        let failure = |gate: Gate| SearchFailure { label: label.to_string(), params: point.params.clone(), gate };
        let trials = get("trials")?;
        if !(trials >= 0.0 && trials.fract() == 0.0) {
            bail!("{label}: point {index} counted {trials} trials");
        }
        let trials = trials as usize;
        let proved = get("proved")?;
        if proved != 1.0 {
            if proved != 0.0 {
                bail!("{label}: point {index} gave {proved} for its proof");
            }
            return Err(failure(Gate::Unproved { trials }).into());
        }
        if get("accepted")? == 1.0 {
            if !matches!(point.start, Start::Centre { .. } | Start::Over { .. }) {
                bail!("{label}: point {index} was accepted but is no centre and no other start");
            }
            outcomes.push(Outcome { found: Found::Accepted, trials });
            continue;
        }
        // the search of a start that failed its trial at `at` counts its own trials
        let trials = if matches!(point.start, Start::Over { .. }) { trials + 1 } else { trials };
        let width = get("width")?;
        if !(width >= 0.0) {
            bail!("{label}: point {index} gave a bracket {width:e} s wide");
        }
        if width > CLOSED {
            return Err(failure(Gate::Unclosed { width, trials }).into());
        }
        outcomes.push(Outcome { found: Found::Limit(get("limit")?), trials });
    }
    Ok(outcomes)
}


#[cfg(test)]
mod tests {
    use super::*;

    fn point(load: f64) -> Point {
        Point {
            waves: vec![("a".into(), Wave::new(0.0).edge(1e-9, 0.1e-9, 1.08))],
            loads: vec![("y".into(), load)],
            tstop: 3e-9,
            tmax: 10e-12,
            measures: vec![Measure::Slew { name: "rise_slew".into(), pin: "y".into(), rise: true, after: 0.5e-9 }],
        }
    }

    #[test]
    fn every_transient_of_a_sweep_frees_its_vectors() {
        let (body, expect) = sweep_body(&["a".to_string()], &[point(1e-15), point(2e-15)], 4, 1.08).unwrap();
        let lines: Vec<&str> = body.lines().collect();
        let trans: Vec<usize> = lines.iter().enumerate().filter(|(_, l)| l.starts_with("tran ")).map(|(i, _)| i).collect();
        assert_eq!(trans.len(), 2);
        for (k, start) in trans.iter().enumerate() {
            let end = trans.get(k + 1).copied().unwrap_or(lines.len());
            assert!(lines[*start..end].contains(&"destroy all"), "{body}");
        }
        assert_eq!(expect, vec!["p4_rise_slew", "p5_rise_slew"]);
        assert!(body.contains("alter cload_y = 2e-15"));
        assert!(body.contains("trig v(y) val=2.16e-1 td=5e-10 rise=1 targ v(y) val=8.64e-1 td=5e-10 rise=1"), "{body}");
    }

    fn held_search(ramp_after: Option<(f64, f64)>) -> Search {
        Search {
            sources: String::new(),
            params: vec![],
            loads: vec![],
            tstop: "12n".into(),
            tmax: 50e-12,
            reference_params: vec![],
            reference: vec![],
            trial: vec![],
            may_fail: vec![],
            relaxed: 3e-9,
            guess: 0.0,
            floor: -3e-9,
            ramp_after,
        }
    }

    // ramp start 6 ns + offset - slew/1.2 against an earlier edge ending at 2.1 ns:
    // the floor rises above -3 ns once the slew passes 1.08 ns
    #[test]
    fn a_slow_constrained_ramp_raises_the_floor() {
        let slew = |value: f64| vec![("slew_r".to_string(), 0.1e-9), ("slew_c".to_string(), value)];
        let search = held_search(Some((6e-9, 2.1e-9)));
        assert_eq!(search.point_floor(&slew(0.6408e-9)).unwrap(), -3e-9);
        assert_eq!(search.point_floor(&slew(1.07e-9)).unwrap(), -3e-9);
        assert!((search.point_floor(&slew(1.09e-9)).unwrap() - (-3.9e-9 + 1.09e-9 / 1.2)).abs() < 1e-18);
        assert!((search.point_floor(&slew(2.5074e-9)).unwrap() - (-1.8105e-9)).abs() < 1e-15);
        assert_eq!(held_search(None).point_floor(&slew(2.5074e-9)).unwrap(), -3e-9);
        assert!(search.point_floor(&[("slew_r".to_string(), 0.1e-9)]).is_err());
    }

    #[test]
    fn an_undriven_input_is_an_error() {
        assert!(sweep_body(&["a".to_string(), "b".to_string()], &[point(1e-15)], 0, 1.08).is_err());
    }

    #[test]
    fn every_search_transient_frees_its_vectors() {
        for (deck, count) in [("search_point.sp", 3), ("reference_point.sp", 1)] {
            let text = std::fs::read_to_string(format!("{}/decks/{deck}", env!("CARGO_MANIFEST_DIR"))).unwrap();
            let lines: Vec<&str> = text.lines().map(str::trim).collect();
            let trans: Vec<usize> = lines.iter().enumerate().filter(|(_, l)| l.starts_with("tran ")).map(|(i, _)| i).collect();
            assert_eq!(trans.len(), count, "{deck}");
            for (k, start) in trans.iter().enumerate() {
                let end = trans.get(k + 1).copied().unwrap_or(lines.len());
                assert!(lines[*start..end].contains(&"destroy all"), "transient {k} of {deck} keeps its vectors");
            }
        }
    }
}
