pub mod bench;
pub mod ff;
pub mod gate;
pub mod grid;
pub mod icg;
pub mod latch;

use crate::deck::{num, ramp_time, Wave};
use crate::table::Table;
use anyhow::{anyhow, bail, Context, Result};
use crate::description::{Description, Kind};
use bench::{Bench, Found, Measure, Point, Search, SearchPoint, Start};
use grid::{Centre, Refined, Source, Values};
use std::collections::BTreeMap;
use std::sync::Mutex;

pub use crate::library::{Characterised, PinCap, PowerGroup, TableKind, TimingGroup};

/// Slew of the inputs that only set up a state.
pub const SETUP_SLEW: f64 = 0.05e-9;
/// Load on the outputs during constraint and pulse-width searches.
pub const SEARCH_LOAD: f64 = 0.001e-12;
/// Largest time step of a search transient. With trtol=0.15 a 50 ps cap kept
/// a 1 fF output edge within 2 % of a 2 ps cap.
pub const SEARCH_STEP: f64 = 50e-12;
/// Push-out of the output delay over its relaxed value that ends a search.
pub const PUSH_OUT: f64 = 1.05;
/// Share of the supply that a gated output may reach and still count as off.
pub const RUNT: f64 = 0.1;
/// Share of the supply that a pulse must reach to count as full swing.
pub const FULL: f64 = 0.9;
/// Constrained slew of the shared relaxed run. Slow internal nodes carry the
/// constrained edge's history into the relaxed delay, by 0.09 ps between the
/// ends of the index at ss_125C_1v08, so the run takes the middle of the index.
pub const RELAXED_SLEW: f64 = grid::CONSTRAINT_SLEWS[2];

/// Windows of the static current. Some internal nodes float between devices
/// that are off and drift for microseconds after the state is set (a node of
/// sg13g2_lgcp_1 moved its leakage by 5.5 % between 2 us and 10 us, another
/// by 1.5 % between 10 us and 20 us), so the current is read 200 us after the
/// state is set and must agree with the read at 100 us.
pub const LEAK_WINDOWS: [(&str, f64, f64); 2] = [("early_", 99.9e-6, 100.0e-6), ("", 199.9e-6, 200.0e-6)];
pub const LEAK_TO: f64 = 200.0e-6;
/// Largest change of the static power between the two windows.
pub const LEAK_SETTLED: f64 = 0.005;
/// A state whose power still moves is held again with its time axis
/// doubled, at most this many times (to 3.2 ms). At -40 C sg13g2_dfrbp_1
/// leaks about 22 pW, a hundredth of its 125 C figure, and its power falls
/// by about half as much with each doubling of the hold (0.30 pW from 100 us
/// to 200 us, 0.14 pW to 400 us, 0.08 pW to 800 us), so the 200 us hold
/// that settles 125 C is too short there.
pub const LEAK_DOUBLINGS: u32 = 4;

/// Time for an output to settle into a load.
pub fn settle(load: f64) -> f64 {
    0.5e-9 + 15_000.0 * load
}

/// Length of an energy window after an output edge. The last per cent of a
/// swing into a large load takes long: at 0.3 pF one settling time caught
/// 17.45 fJ of sg13g2_dfrbp_1's CLK to Q energy, two settling times 21.07 fJ
/// and four 21.03 fJ (`tests/energy_window.rs`).
pub fn energy_window(load: f64) -> f64 {
    2.0 * settle(load)
}

pub fn step_for(slew: f64) -> f64 {
    (ramp_time(slew) / 10.0).clamp(2e-12, 50e-12)
}

/// A characterised cell and what its characterisation cost and left open.
#[derive(Clone, Debug, Default)]
pub struct CellResult {
    pub cell: Characterised,
    /// tables that still miss after refinement, with the worst centre error
    pub misses: Vec<grid::Miss>,
    /// constraint tables whose search failed a point, which leaves the cell out
    pub failures: Vec<bench::SearchFailure>,
    pub simulated: usize,
    /// what each table cost, for the report
    pub costs: Vec<crate::report::TableCost>,
    /// states that the side-state pre-runs kept and left out, by arc
    pub side_states: Vec<(String, Vec<String>, Vec<String>)>,
    /// the plan's report lines
    pub notes: Vec<String>,
}

impl std::ops::Deref for CellResult {
    type Target = Characterised;
    fn deref(&self) -> &Characterised {
        &self.cell
    }
}

impl std::ops::DerefMut for CellResult {
    fn deref_mut(&mut self) -> &mut Characterised {
        &mut self.cell
    }
}

/// Pulse with straight edges around 50 % crossings at `start` and
/// `start + width`, written in ngspice expressions of `width` and `slew`.
/// Below the full ramp the pulse turns into a triangle of the same slope.
pub fn pulse_expr(start: &str, width: &str, slew: &str, low: f64, high: f64) -> String {
    let ramp = format!("({slew}/0.6)");
    let flat = format!("(0.999*min({ramp},{width}))");
    let peak = format!("{}+{}*(0.5+{flat}/(2*{ramp}))", num(low), num(high - low));
    format!(
        "0 {l} '{start}-{ramp}/2' {l} '{start}+{flat}/2' '{peak}' '{start}+{width}-{flat}/2' '{peak}' '{start}+{width}+{ramp}/2' {l}",
        l = num(low)
    )
}

/// A single edge at `at`, written as ngspice expressions.
pub fn edge_expr(at: &str, slew: &str, from: f64, to: f64) -> String {
    format!("'{at}-{slew}/1.2' {} '{at}+{slew}/1.2' {}", num(from), num(to))
}

/// Side states whose output switches, from a short pre-run of each.
pub fn switching_states<S: Clone>(
    bench: &Bench,
    procedure: &str,
    states: &[S],
    probe: impl Fn(&S) -> Point,
    swing: &[&str],
) -> Result<Vec<bool>> {
    let points: Vec<Point> = states.iter().map(&probe).collect();
    let values = bench.sweep(&format!("{procedure} side states"), &points, points.len())?;
    bench.progress(&format!("{procedure} side states"));
    let vdd = bench.corner.vdd;
    let mut switches = Vec::new();
    for value in values {
        let mut any = false;
        for name in swing {
            let high = value.get(&format!("{name}_high")).ok_or_else(|| anyhow!("{name}_high missing"))?;
            let low = value.get(&format!("{name}_low")).ok_or_else(|| anyhow!("{name}_low missing"))?;
            if high - low > 0.8 * vdd {
                any = true;
            }
        }
        switches.push(any);
    }
    Ok(switches)
}

/// Peak measures that show whether an output swings in a window.
pub fn swing_measures(pins: &[&str], from: f64, to: f64) -> Vec<Measure> {
    let mut measures = Vec::new();
    for pin in pins {
        for highest in [true, false] {
            measures.push(Measure::Peak {
                name: format!("{pin}_{}", if highest { "high" } else { "low" }),
                pin: pin.to_string(),
                from,
                to,
                highest,
            });
        }
    }
    measures
}

/// Keeps, at every point, the largest value of each measure over the side
/// states. A slew taken from the state of the slowest delay jumps where two
/// states trade places, so each measure takes its own worst state.
pub fn slowest(per_state: &[Vec<Values>], names: &[&str]) -> Result<Vec<Values>> {
    let count = per_state.first().map(|s| s.len()).ok_or_else(|| anyhow!("no switching side state"))?;
    let mut out = vec![Values::new(); count];
    for (index, merged) in out.iter_mut().enumerate() {
        for name in names {
            let mut worst: Option<f64> = None;
            for state in per_state {
                let value = *state[index].get(*name).ok_or_else(|| anyhow!("{name} missing"))?;
                worst = Some(worst.map_or(value, |w: f64| w.max(value)));
            }
            merged.insert(name.to_string(), worst.ok_or_else(|| anyhow!("no state for {name}"))?);
        }
    }
    Ok(out)
}

pub type Evaluate<'b> = Box<dyn Fn(&[(f64, f64)]) -> Result<Vec<Values>> + Send + Sync + 'b>;

/// A family of delay, slew and energy tables that one stimulus gives.
pub struct DelaySource<'b> {
    pub label: &'static str,
    /// delay and slew measures, which refinement holds to the centre bound
    pub gated: Vec<&'static str>,
    pub evaluate: Evaluate<'b>,
    pub groups: Vec<GroupSpec>,
    pub power: Vec<PowerSpec>,
}

pub struct GroupSpec {
    pub pin: &'static str,
    pub related: &'static str,
    pub timing_type: Option<&'static str>,
    pub sense: Option<&'static str>,
    pub when: Option<&'static str>,
    /// Liberty table name and the measure that fills it
    pub tables: Vec<(&'static str, &'static str)>,
}

/// Measures of an output's rise and fall energy; None where the related
/// pin never moves the output that way, which is written as a scalar 0.
pub struct PowerSpec {
    pub pin: &'static str,
    pub related: &'static str,
    pub when: Option<String>,
    pub rise: Option<&'static str>,
    pub fall: Option<&'static str>,
}

#[derive(Clone)]
pub struct ConstraintSpec {
    pub pin: &'static str,
    pub related: &'static str,
    pub kind: &'static str,
    pub table: &'static str,
    /// the mode that the table holds for, as Liberty's `when`
    pub when: Option<&'static str>,
    pub search: Search,
    /// other starts of the same table, where the limit depends on how the
    /// circuit reached the measured cycle: each point takes the greatest
    /// limit of `search` and of these
    pub also: Vec<Search>,
    /// constrained by related slew, or one axis for a pulse width
    pub two_axes: bool,
}

impl ConstraintSpec {
    pub fn procedure(&self) -> String {
        match self.when {
            Some(when) => format!("{} {} {} when {}", self.kind, self.table, self.pin, when.replace(' ', "")),
            None => format!("{} {} {}", self.kind, self.table, self.pin),
        }
    }
}

pub struct Plan<'b> {
    pub delays: Vec<DelaySource<'b>>,
    pub constraints: Vec<ConstraintSpec>,
    pub side_states: Vec<(String, Vec<String>, Vec<String>)>,
    /// clear_preset_var1 and clear_preset_var2 of a cell with clear and preset, as simulated
    pub clear_preset: Option<(char, char)>,
    /// lines for the report on what the plan's pre-runs found
    pub notes: Vec<String>,
}

/// Trial lines of an arc judged on the push-out of a delay. `measures` end
/// in `meas tran trial ...`, and `held` is what must also hold for a pass.
/// The margin is the logarithm of the push-out over its bound, which is far
/// straighter in the offset than the delay itself.
pub fn pushout_trial(measures: &[String], held: &str) -> Vec<String> {
    let mut lines = vec!["let trial = 1".to_string()];
    lines.extend(measures.iter().cloned());
    lines.extend([
        format!("let held = {held}"),
        format!("let pass = (trial lt {}*reference) and (held eq 1)", num(PUSH_OUT)),
        "let lost = (trial eq 1) or (held eq 0)".to_string(),
        format!("let excess = (trial - reference) / ({}*reference)", num(PUSH_OUT - 1.0)),
    ]);
    lines.extend(margin_lines());
    lines
}

/// Trial lines of an arc whose output must stay off: the peak `peak`, measured
/// by `measure`, must stay below `limit`. An output that switched has lost
/// the value, and the search halves there: the margin means something only
/// for a runt.
pub fn stay_off_trial(measure: &str, limit: f64, vdd: f64) -> Vec<String> {
    let mut lines = vec![
        measure.to_string(),
        format!("let pass = peak lt {}", num(limit)),
        format!("let lost = peak gt {}", num(vdd / 2.0)),
        format!("let excess = peak / {}", num(limit)),
    ];
    lines.extend(margin_lines());
    lines
}

/// Trial lines of an arc whose output must hold its high level: the trough
/// `trough`, measured by `measure`, must stay within `limit` of the supply.
/// As for `stay_off_trial`, an output that switched has lost the value.
pub fn stay_on_trial(measure: &str, limit: f64, vdd: f64) -> Vec<String> {
    let mut lines = vec![
        measure.to_string(),
        format!("let pass = trough gt {}", num(vdd - limit)),
        format!("let lost = trough lt {}", num(vdd / 2.0)),
        format!("let excess = ({} - trough) / {}", num(vdd), num(limit)),
    ];
    lines.extend(margin_lines());
    lines
}

fn margin_lines() -> Vec<String> {
    // far from the limit the excess nears zero or crosses it, and tells nothing
    vec![
        "if excess lt 1e-3".into(),
        "  let excess = 1e-3".into(),
        "  let lost = 1".into(),
        "end".into(),
        "let margin = ln(excess)".into(),
    ]
}

/// Points a search deck takes, so that a table's searches spread over the workers.
pub const SEARCH_CHUNK: usize = 4;
/// Centres a deck takes; most need two trials.
pub const CENTRE_CHUNK: usize = 8;

/// The searches of one constraint table, with the shared reference runs of
/// each of its starts.
pub struct Searcher<'s, 'b> {
    bench: &'s Bench<'b>,
    spec: &'s ConstraintSpec,
    references: Vec<Mutex<BTreeMap<Vec<u64>, f64>>>,
}

impl<'s, 'b> Searcher<'s, 'b> {
    pub fn new(bench: &'s Bench<'b>, spec: &'s ConstraintSpec) -> Searcher<'s, 'b> {
        Searcher { bench, spec, references: (0..=spec.also.len()).map(|_| Mutex::new(BTreeMap::new())).collect() }
    }

    /// The search of start `start`: 0 is the spec's own, then its others.
    fn search(&self, start: usize) -> &Search {
        if start == 0 {
            &self.spec.search
        } else {
            &self.spec.also[start - 1]
        }
    }

    fn params(&self, point: (f64, f64)) -> Vec<(String, f64)> {
        let mut list = vec![("slew_c".to_string(), point.0)];
        if self.spec.two_axes {
            list.push(("slew_r".to_string(), point.1));
        }
        list
    }

    /// The label of the decks of a start; the spec's own start keeps the plain one.
    fn label(&self, start: usize, what: &str) -> String {
        match start {
            0 => format!("{} {what}", self.spec.procedure()),
            _ => format!("{} {what} start {}", self.spec.procedure(), start + 1),
        }
    }

    /// The shared reference value of every point, running the keys not seen yet in one deck.
    pub fn reference_values(&self, start: usize, points: &[(f64, f64)]) -> Result<Vec<Option<f64>>> {
        let search = self.search(start);
        if search.reference.is_empty() {
            return Ok(vec![None; points.len()]);
        }
        let keys = points.iter().map(|p| search.reference_key(&self.params(*p))).collect::<Result<Vec<_>>>()?;
        let bits = |key: &[(String, f64)]| key.iter().map(|(_, v)| v.to_bits()).collect::<Vec<u64>>();
        let mut missing: Vec<Vec<(String, f64)>> = Vec::new();
        {
            let memo = self.references[start].lock().map_err(|_| anyhow!("reference memo poisoned"))?;
            for key in &keys {
                if !memo.contains_key(&bits(key)) && !missing.iter().any(|m| bits(m) == bits(key)) {
                    missing.push(key.clone());
                }
            }
        }
        if !missing.is_empty() {
            let values = self.bench.references(&self.label(start, "reference"), search, &missing)?;
            let mut memo = self.references[start].lock().map_err(|_| anyhow!("reference memo poisoned"))?;
            for (key, value) in missing.iter().zip(values) {
                memo.insert(bits(key), value);
            }
        }
        let memo = self.references[start].lock().map_err(|_| anyhow!("reference memo poisoned"))?;
        Ok(keys.iter().map(|key| memo.get(&bits(key)).copied()).collect())
    }

    /// Runs the points of one start in decks of `chunk`, neighbours next to
    /// each other, and returns the outcomes in the order of `points`.
    fn run(&self, start: usize, role: &str, points: &[(f64, f64)], starts: Vec<Start>, chunk: usize) -> Result<Vec<bench::Outcome>> {
        let references = self.reference_values(start, points)?;
        let mut order: Vec<usize> = (0..points.len()).collect();
        order.sort_by(|a, b| {
            let (pa, pb) = (points[*a], points[*b]);
            pa.0.total_cmp(&pb.0).then(pa.1.total_cmp(&pb.1))
        });
        let search_points: Vec<SearchPoint> = order
            .iter()
            .map(|i| SearchPoint { params: self.params(points[*i]), start: starts[*i].clone(), reference: references[*i] })
            .collect();
        let label = self.label(start, role);
        let decks: Vec<(String, Search, Vec<SearchPoint>)> =
            search_points.chunks(chunk).map(|c| (label.clone(), self.search(start).clone(), c.to_vec())).collect();
        let found: Vec<bench::Outcome> = self.bench.searches(&decks)?.into_iter().flatten().collect();
        let mut out = vec![None; points.len()];
        for (position, index) in order.iter().enumerate() {
            out[*index] = Some(found[position]);
        }
        out.into_iter().map(|o| o.ok_or_else(|| anyhow!("a search point was not run"))).collect()
    }

    /// Each other start tried at the greatest limit so far, or at `upper`
    /// where the point is an accepted centre, and searched upward where it
    /// fails there. An accepted centre stays so while every other start
    /// passes at its upper bound.
    fn others(&self, role: &str, points: &[(f64, f64)], mut found: Vec<Found>, upper: &[f64]) -> Result<Vec<Found>> {
        for start in 1..=self.spec.also.len() {
            let starts = found
                .iter()
                .zip(upper)
                .map(|(now, upper)| match now {
                    Found::Limit(limit) => *limit,
                    Found::Accepted => *upper,
                })
                .map(|at| Start::Over { at, width: near_width(at) })
                .collect();
            for (now, outcome) in found.iter_mut().zip(self.run(start, role, points, starts, SEARCH_CHUNK)?) {
                *now = greater(*now, outcome.found);
            }
        }
        Ok(found)
    }

    /// Limits at grid points, each bracket starting from the limit of the
    /// point before it in its deck, or from the table's guess.
    pub fn limits(&self, points: &[(f64, f64)]) -> Result<Vec<f64>> {
        self.limits_from(points, vec![Start::Chained; points.len()])
    }

    /// Limits at grid points added by refinement, each bracket starting
    /// around its estimate on the table before, four centre bounds wide
    /// within 4 ps to 16 ps.
    pub fn limits_near(&self, points: &[(f64, f64)], estimates: &[f64]) -> Result<Vec<f64>> {
        self.limits_from(points, estimates.iter().map(|e| Start::Near { guess: *e, width: near_width(*e) }).collect())
    }

    /// The greatest limit of all starts at each point.
    fn limits_from(&self, points: &[(f64, f64)], starts: Vec<Start>) -> Result<Vec<f64>> {
        let limits = self
            .run(0, "grid", points, starts, SEARCH_CHUNK)?
            .into_iter()
            .map(|o| match o.found {
                Found::Limit(limit) => Ok(limit),
                Found::Accepted => Err(anyhow!("a grid point was accepted without a limit")),
            })
            .collect::<Result<Vec<f64>>>()?;
        self.others("grid", points, limits.iter().map(|l| Found::Limit(*l)).collect(), &limits)?
            .into_iter()
            .map(|found| match found {
                Found::Limit(limit) => Ok(limit),
                Found::Accepted => Err(anyhow!("a grid point was accepted without a limit")),
            })
            .collect()
    }

    /// Centres tried at their estimate plus and minus the acceptance bound;
    /// a centre that fails the two trials is searched in full. Every other
    /// start must pass at the estimate plus the bound, or at the limit
    /// found, for the centre to stand.
    pub fn centres(&self, points: &[(f64, f64)], estimates: &[f64]) -> Result<Vec<Option<f64>>> {
        let bounds: Vec<f64> = estimates.iter().map(|e| grid::acceptance_bound(*e)).collect();
        let starts = estimates.iter().zip(&bounds).map(|(e, bound)| Start::Centre { estimate: *e, bound: *bound }).collect();
        let first = self.run(0, "centres", points, starts, CENTRE_CHUNK)?.into_iter().map(|o| o.found).collect();
        let upper: Vec<f64> = estimates.iter().zip(&bounds).map(|(e, bound)| e + bound).collect();
        Ok(self
            .others("centres", points, first, &upper)?
            .into_iter()
            .map(|found| match found {
                Found::Limit(limit) => Some(limit),
                Found::Accepted => None,
            })
            .collect())
    }
}

/// The bracket around a value known near the limit: four centre bounds wide,
/// within 4 ps to 16 ps.
fn near_width(estimate: f64) -> f64 {
    (bench::ESTIMATE_BRACKET * grid::acceptance_bound(estimate)).clamp(bench::LEAST_BRACKET, bench::NEAR_BRACKET)
}

/// What a point holds after another start's search from `Start::Over`: that
/// start's limit where it failed at the greatest limit so far, which it then
/// exceeds, else what the point held.
pub fn greater(now: Found, other: Found) -> Found {
    match (now, other) {
        (_, Found::Accepted) => now,
        (Found::Limit(before), Found::Limit(limit)) => Found::Limit(before.max(limit)),
        (Found::Accepted, Found::Limit(limit)) => Found::Limit(limit),
    }
}

/// Limits of one constraint at a list of (constrained, related) slews, each
/// searched in full from the table's guess.
pub fn constraint_values(bench: &Bench, spec: &ConstraintSpec, points: &[(f64, f64)]) -> Result<Vec<f64>> {
    Searcher::new(bench, spec).limits(points)
}

/// A constraint table as refinement sees it: grid points searched in full,
/// centres by two trials, or the committed values away from the subset.
struct ConstraintSource<'s, 'b> {
    searcher: Searcher<'s, 'b>,
    committed: Option<&'s BTreeMap<String, Table>>,
    fresh_at: Vec<(f64, f64)>,
}

impl Source for ConstraintSource<'_, '_> {
    fn grid(&self, points: &[(f64, f64)]) -> Result<Vec<Values>> {
        let fresh = |points: &[(f64, f64)]| -> Result<Vec<Values>> {
            Ok(self.searcher.limits(points)?.into_iter().map(|limit| Values::from([("limit".to_string(), limit)])).collect())
        };
        match self.committed {
            Some(tables) => mixed(points, &self.fresh_at, tables, fresh),
            None => fresh(points),
        }
    }

    fn added(&self, points: &[(f64, f64)], estimates: &[Values]) -> Result<Vec<Values>> {
        if self.committed.is_some() {
            bail!("a rebuild on a committed index is not refined");
        }
        let estimates = limits_of(estimates)?;
        Ok(self.searcher.limits_near(points, &estimates)?.into_iter().map(|limit| Values::from([("limit".to_string(), limit)])).collect())
    }

    fn centres(&self, points: &[(f64, f64)], estimates: &[Values]) -> Result<Vec<Centre>> {
        if self.committed.is_some() {
            bail!("a rebuild on a committed index is not refined");
        }
        let estimates = limits_of(estimates)?;
        Ok(self
            .searcher
            .centres(points, &estimates)?
            .into_iter()
            .map(|found| match found {
                Some(limit) => Centre::Simulated(Values::from([("limit".to_string(), limit)])),
                None => Centre::Accepted,
            })
            .collect())
    }
}

fn limits_of(estimates: &[Values]) -> Result<Vec<f64>> {
    estimates.iter().map(|e| e.get("limit").copied().ok_or_else(|| anyhow!("no estimate of the limit"))).collect()
}

fn constraint_table(bench: &Bench, spec: &ConstraintSpec, axes: &Axes, refine: bool, committed: Option<(&BTreeMap<String, Table>, Subset)>) -> Result<(TableKind, Refined)> {
    let fresh_at = committed.map(|(_, chosen)| chosen.points(&axes.0, &axes.1)).unwrap_or_default();
    let source = ConstraintSource { searcher: Searcher::new(bench, spec), committed: committed.map(|(tables, _)| tables), fresh_at };
    if spec.two_axes {
        let refined = grid::refine(&["limit"], &axes.0, &axes.1, refine, &source)?;
        Ok((TableKind::Constraint(refined.tables["limit"].clone()), refined))
    } else {
        let (axis, limits, refined) = grid::refine_1d(&axes.0, refine, &source)?;
        Ok((TableKind::Slew1(axis, limits), refined))
    }
}

pub fn plan<'b>(bench: &'b Bench<'b>) -> Result<Plan<'b>> {
    match bench.description.kind {
        Kind::FlipFlop => ff::plan(bench),
        Kind::ClockGate => icg::plan(bench),
        Kind::Latch => latch::plan(bench),
    }
}

/// The `when` of every state of each input, by Liberty pin name, with what
/// its rising and falling edge do there.
/// `clear_preset` is the pair of clear_preset_var values of a cell with both.
pub fn power_states(description: &Description, clear_preset: Option<(char, char)>) -> Result<Vec<(String, Vec<(String, Edge, Edge)>)>> {
    match description.kind {
        Kind::FlipFlop => {
            let flop = ff::Flop::of(description, clear_preset)?;
            Ok(flop
                .pins()
                .into_iter()
                .map(|(pin, _, _)| {
                    let states = ff::states(&flop, pin)
                        .iter()
                        .map(|s| {
                            let (rise, fall) = ff::edges(&flop, pin, s);
                            (ff::when(&flop, pin, s), rise, fall)
                        })
                        .collect();
                    (pin.to_string(), states)
                })
                .collect())
        }
        Kind::ClockGate => {
            let test = icg::supported(description)?;
            Ok(icg::inputs(test)
                .iter()
                .map(|(pin, _)| {
                    let states = icg::states(pin, test)
                        .iter()
                        .map(|s| {
                            let (rise, fall) = icg::edges(pin, s);
                            (icg::when(pin, s, test), rise, fall)
                        })
                        .collect();
                    (pin.to_string(), states)
                })
                .collect())
        }
        Kind::Latch => {
            latch::supported(description)?;
            Ok(["D", "GATE"]
                .into_iter()
                .map(|pin| {
                    let states = latch::states(pin)
                        .iter()
                        .map(|s| {
                            let (rise, fall) = latch::edges(pin, s);
                            (latch::when(pin, s), rise, fall)
                        })
                        .collect();
                    (pin.to_string(), states)
                })
                .collect())
        }
    }
}

/// Index vectors of a table, in s and F.
pub type Axes = (Vec<f64>, Vec<f64>);

/// The grids a characterisation starts from: the kit's slews and the cell's
/// own loads, or the index vectors of a library written before, so that it
/// can be rebuilt point for point without refinement.
pub fn start_axes(plan: &Plan, loads: &[f64], committed: Option<&crate::liberty::Group>) -> Result<(Vec<Axes>, Vec<Axes>)> {
    let Some(cell) = committed else {
        let delays = plan.delays.iter().map(|_| (grid::SLEWS.to_vec(), loads.to_vec())).collect();
        let constraints = plan
            .constraints
            .iter()
            .map(|spec| (grid::CONSTRAINT_SLEWS.to_vec(), if spec.two_axes { grid::CONSTRAINT_SLEWS.to_vec() } else { vec![] }))
            .collect();
        return Ok((delays, constraints));
    };
    let scaled = |values: &[f64], unit: f64| values.iter().map(|v| v * unit).collect::<Vec<f64>>();
    let mut delays = Vec::new();
    for source in &plan.delays {
        let group = source.groups.first().ok_or_else(|| anyhow!("{} has no tables", source.label))?;
        let (name, _) = group.tables.first().ok_or_else(|| anyhow!("{} has no tables", source.label))?;
        let table = crate::liberty::find_table(cell, group.pin, group.related, group.timing_type, group.when.as_deref(), name)?.table()?;
        let index_2 = scaled(&table.index_2, 1e-12);
        holds_loads(&index_2, loads).with_context(|| format!("{} {name} of {} from {} in the library read", source.label, group.pin, group.related))?;
        delays.push((scaled(&table.index_1, 1e-9), index_2));
    }
    let mut constraints = Vec::new();
    for spec in &plan.constraints {
        let table = crate::liberty::find_table(cell, spec.pin, spec.related, Some(spec.kind), spec.when, spec.table)?.table()?;
        let second = if spec.two_axes { scaled(&table.index_2, 1e-9) } else { vec![] };
        constraints.push((scaled(&table.index_1, 1e-9), second));
    }
    Ok((delays, constraints))
}

/// A load index written before must hold every load of the cell's own
/// index, to which refinement only adds points; one that does not was
/// written on another index and is not rebuilt on.
pub fn holds_loads(index: &[f64], loads: &[f64]) -> Result<()> {
    let picofarads = |values: &[f64]| values.iter().map(|c| format!("{:.6}", c * 1e12)).collect::<Vec<_>>().join(", ");
    for load in loads {
        if !index.iter().any(|c| (c - load).abs() <= 1e-18) {
            bail!("the load index ({}) pF lacks {:.6} pF of the cell's own index ({}) pF", picofarads(index), load * 1e12, picofarads(loads));
        }
    }
    Ok(())
}

/// Which index points a rebuild on a committed library simulates afresh.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Subset {
    CornersAndMiddle,
    Middle,
}

impl Subset {
    pub fn points(self, axis_1: &[f64], axis_2: &[f64]) -> Vec<(f64, f64)> {
        match self {
            Subset::CornersAndMiddle => subset(axis_1, axis_2),
            Subset::Middle => middle(axis_1, axis_2),
        }
    }
}

/// The middle index point of a table, or of its one axis.
pub fn middle(axis_1: &[f64], axis_2: &[f64]) -> Vec<(f64, f64)> {
    let pick = |axis: &[f64]| if axis.is_empty() { 0.0 } else { axis[axis.len() / 2] };
    vec![(pick(axis_1), pick(axis_2))]
}

/// Index points that a CI rebuild simulates afresh: the four corners of the
/// grid and its middle point, or the ends and middle of one axis.
pub fn subset(axis_1: &[f64], axis_2: &[f64]) -> Vec<(f64, f64)> {
    let ends = |axis: &[f64]| -> Vec<f64> {
        if axis.is_empty() {
            return vec![0.0];
        }
        let mut picked = vec![axis[0], axis[axis.len() / 2], axis[axis.len() - 1]];
        picked.dedup();
        picked
    };
    let (first, second) = (ends(axis_1), ends(axis_2));
    let mut points = Vec::new();
    for (i, a) in first.iter().enumerate() {
        for (j, b) in second.iter().enumerate() {
            let corner = i != 1 && j != 1;
            let middle = i == 1 && (j == 1 || second.len() == 1);
            if corner || middle || (first.len() < 3 && j == 1) || (second.len() < 3 && i == 1) {
                points.push((*a, *b));
            }
        }
    }
    points
}

/// Measured tables of a library written before, by measure name, in SI units.
fn committed_tables(source: &DelaySource, cell: &crate::liberty::Group) -> Result<BTreeMap<String, Table>> {
    let to_si = |table: Table, unit: f64| -> Result<Table> {
        Table::new(
            table.index_1.iter().map(|v| v * 1e-9).collect(),
            table.index_2.iter().map(|v| v * 1e-12).collect(),
            table.values.iter().map(|row| row.iter().map(|v| v * unit).collect()).collect(),
        )
    };
    let mut tables = BTreeMap::new();
    for group in &source.groups {
        for (name, measure) in &group.tables {
            let table = crate::liberty::find_table(cell, group.pin, group.related, group.timing_type, group.when.as_deref(), name)?.table()?;
            tables.insert(measure.to_string(), to_si(table, 1e-9)?);
        }
    }
    for power in &source.power {
        let pin = cell
            .children("pin")
            .find(|p| p.args.first().map(String::as_str) == Some(power.pin))
            .ok_or_else(|| anyhow!("pin {} is missing", power.pin))?;
        let group = pin
            .children("internal_power")
            .find(|g| g.attribute("related_pin") == Some(power.related) && g.attribute("when") == power.when.as_deref())
            .ok_or_else(|| anyhow!("internal power of {} from {} when {} is missing", power.pin, power.related, power.when.as_deref().unwrap_or("-")))?;
        for (name, measure) in [("rise_power", power.rise), ("fall_power", power.fall)] {
            let Some(measure) = measure else { continue };
            let table = group.children(name).next().ok_or_else(|| anyhow!("{name} of {} is missing", power.pin))?.table()?;
            tables.insert(measure.to_string(), to_si(table, 1e-12)?);
        }
    }
    Ok(tables)
}

/// Values at grid points: fresh runs at the subset, the committed table elsewhere.
fn mixed(points: &[(f64, f64)], fresh_at: &[(f64, f64)], committed: &BTreeMap<String, Table>, fresh: impl Fn(&[(f64, f64)]) -> Result<Vec<Values>>) -> Result<Vec<Values>> {
    let chosen: Vec<(f64, f64)> = points.iter().filter(|p| fresh_at.contains(p)).copied().collect();
    let mut runs = fresh(&chosen)?.into_iter();
    let mut out = Vec::new();
    for point in points {
        if fresh_at.contains(point) {
            let run = runs.next().ok_or_else(|| anyhow!("a subset point was not simulated"))?;
            let mut kept = Values::new();
            for name in committed.keys() {
                let value = run.get(name).ok_or_else(|| anyhow!("{name} was not measured at a subset point"))?;
                kept.insert(name.clone(), *value);
            }
            out.push(kept);
        } else {
            out.push(committed.iter().map(|(name, table)| (name.clone(), table.lookup(point.0, point.1))).collect());
        }
    }
    Ok(out)
}

/// With `only_subset`, a rebuild on a committed library simulates only the
/// subset points afresh and keeps the committed values elsewhere.
pub fn characterise(bench: &Bench, refine: bool, committed: Option<&crate::liberty::Group>, only_subset: Option<Subset>) -> Result<CellResult> {
    let plan = plan(bench)?;
    let (delay_axes, constraint_axes) = start_axes(&plan, &bench.description.loads, committed)?;
    let partial = match (only_subset, committed) {
        (Some(chosen), Some(cell)) => {
            let mut delays = Vec::new();
            for source in &plan.delays {
                delays.push(committed_tables(source, cell)?);
            }
            let mut constraints = Vec::new();
            for spec in &plan.constraints {
                let table = crate::liberty::find_table(cell, spec.pin, spec.related, Some(spec.kind), spec.when, spec.table)?.table()?;
                let second = if spec.two_axes { table.index_2.iter().map(|v| v * 1e-9).collect() } else { vec![0.0, 1.0] };
                let table = Table::new(
                    table.index_1.iter().map(|v| v * 1e-9).collect(),
                    second,
                    table.values.iter().map(|row| row.iter().map(|v| v * 1e-9).collect()).collect(),
                )?;
                constraints.push(BTreeMap::from([("limit".to_string(), table)]));
            }
            Some((delays, constraints, chosen))
        }
        (Some(_), None) => bail!("a subset rebuild needs a committed library"),
        _ => None,
    };
    let refine = refine && partial.is_none();
    let cell = Characterised { name: bench.cell.clone(), max_slew: grid::SLEWS[grid::SLEWS.len() - 1], ..Default::default() };
    let mut result = CellResult { cell, side_states: plan.side_states.clone(), notes: plan.notes.clone(), ..Default::default() };

    // every table family and constraint in a thread of its own, all sharing the pool
    let (delays, constraints) = std::thread::scope(|scope| {
        let delays: Vec<_> = plan
            .delays
            .iter()
            .zip(&delay_axes)
            .enumerate()
            .map(|(index, (source, axes))| {
                let partial = &partial;
                scope.spawn(move || {
                    let refined = match partial {
                        Some((tables, _, chosen)) => {
                            let fresh_at = chosen.points(&axes.0, &axes.1);
                            grid::refine(&source.gated, &axes.0, &axes.1, false, &|points: &[(f64, f64)]| mixed(points, &fresh_at, &tables[index], &source.evaluate))
                        }
                        None => grid::refine(&source.gated, &axes.0, &axes.1, refine, &source.evaluate),
                    };
                    for table in family_tables(source) {
                        bench.progress(&if refined.is_ok() { table } else { format!("{table} failed") });
                    }
                    refined
                })
            })
            .collect();
        let constraints: Vec<_> =
            plan.constraints
                .iter()
                .zip(&constraint_axes)
                .enumerate()
                .map(|(index, (spec, axes))| {
                    let committed = partial.as_ref().map(|(_, tables, chosen)| (&tables[index], *chosen));
                    scope.spawn(move || {
                        let table = constraint_table(bench, spec, axes, refine, committed);
                        bench.progress(&if table.is_ok() { spec.procedure() } else { format!("{} failed", spec.procedure()) });
                        table
                    })
                })
                .collect();
        let join = |h: std::thread::ScopedJoinHandle<'_, _>| h.join().unwrap_or_else(|_| Err(anyhow!("characterisation thread panicked")));
        (delays.into_iter().map(join).collect::<Vec<Result<Refined>>>(), constraints.into_iter().map(|h| h.join().unwrap_or_else(|_| Err(anyhow!("search thread panicked")))).collect::<Vec<Result<(TableKind, Refined)>>>())
    });

    // a subset rebuild simulates only the subset, and takes the rest from the committed table
    let fresh = |axes: &Axes, refined: &Refined| match &partial {
        Some((_, _, chosen)) => chosen.points(&axes.0, &axes.1).len(),
        None => refined.grid_points,
    };
    for ((source, refined), axes) in plan.delays.iter().zip(delays).zip(&delay_axes) {
        let mut refined = refined.with_context(|| format!("{} of {}", source.label, bench.cell))?;
        refined.grid_points = fresh(axes, &refined);
        let table = |name: &str| -> Result<TableKind> {
            Ok(TableKind::Delay(refined.tables.get(name).ok_or_else(|| anyhow!("{name} was not measured"))?.clone()))
        };
        for group in &source.groups {
            let mut tables = Vec::new();
            for (liberty, measure) in &group.tables {
                tables.push((liberty.to_string(), table(measure)?));
            }
            result.timing.push(TimingGroup {
                pin: group.pin.into(),
                related: group.related.into(),
                timing_type: group.timing_type.map(str::to_string),
                sense: group.sense.map(str::to_string),
                when: group.when.map(str::to_string),
                tables,
            });
        }
        for power in &source.power {
            result.power.push(PowerGroup {
                pin: power.pin.into(),
                related: Some(power.related.into()),
                when: power.when.clone(),
                rise: power.rise.map_or(Ok(TableKind::Zero), table)?,
                fall: power.fall.map_or(Ok(TableKind::Zero), table)?,
            });
        }
        result.misses.extend(refined.misses.iter().cloned().map(|mut miss| {
            miss.table = format!("{} {}", source.label, miss.table);
            miss
        }));
        result.simulated += refined.simulated;
        let size = refined.tables.values().next().map(|t| t.index_1.len() * t.index_2.len()).ok_or_else(|| anyhow!("{} measured no table", source.label))?;
        result.costs.push(crate::report::TableCost::new(source.label, crate::report::DELAY, size, &refined));
    }
    for ((spec, outcome), axes) in plan.constraints.iter().zip(constraints).zip(&constraint_axes) {
        let (table, mut refined) = match outcome {
            Ok(found) => found,
            Err(error) => {
                keep_failure(&mut result.failures, &spec.procedure(), error).with_context(|| format!("{} of {}", spec.procedure(), bench.cell))?;
                continue;
            }
        };
        refined.grid_points = fresh(axes, &refined);
        result.misses.extend(refined.misses.iter().cloned().map(|mut miss| {
            miss.table = spec.procedure();
            miss
        }));
        result.simulated += refined.simulated;
        let size = match &table {
            TableKind::Constraint(t) | TableKind::Delay(t) => t.index_1.len() * t.index_2.len(),
            TableKind::Slew1(axis, _) => axis.len(),
            TableKind::Zero => 0,
        };
        result.costs.push(crate::report::TableCost::new(&spec.procedure(), crate::report::arc_kind(spec.kind)?, size, &refined));
        let kind = Some(spec.kind.to_string());
        let when = spec.when.map(str::to_string);
        match result.timing.iter_mut().find(|g| g.pin == spec.pin && g.related == spec.related && g.timing_type == kind && g.when == when) {
            Some(group) => group.tables.push((spec.table.to_string(), table)),
            None => result.timing.push(TimingGroup {
                pin: spec.pin.into(),
                related: spec.related.into(),
                timing_type: kind,
                sense: None,
                when,
                tables: vec![(spec.table.to_string(), table)],
            }),
        }
    }

    // a failed search leaves the cell out, so its pins and leakage are not run
    if !result.failures.is_empty() {
        return Ok(result);
    }

    match bench.description.kind {
        Kind::FlipFlop => {
            let flop = ff::Flop::of(&bench.description, plan.clear_preset)?;
            result.clear_preset = plan.clear_preset;
            ff::pins(bench, &flop, &mut result)?;
            ff::leakage(bench, &flop, &mut result)?;
        }
        Kind::ClockGate => {
            icg::pins(bench, &mut result)?;
            icg::leakage(bench, &mut result)?;
        }
        Kind::Latch => {
            latch::pins(bench, &mut result)?;
            latch::leakage(bench, &mut result)?;
        }
    }
    bench.progress("leakage");
    Ok(result)
}

/// The tables of a delay family as progress lines name them: timing type,
/// table and pin, and the internal power groups by pin and related pin.
fn family_tables(source: &DelaySource) -> Vec<String> {
    let when = |when: Option<&str>| when.map(|w| format!(" when {}", w.replace(' ', ""))).unwrap_or_default();
    let mut names = Vec::new();
    for group in &source.groups {
        for (table, _) in &group.tables {
            names.push(format!("{} {table} {}{}", group.timing_type.unwrap_or("combinational"), group.pin, when(group.when)));
        }
    }
    for power in &source.power {
        names.push(format!("internal_power {} from {}{}", power.pin, power.related, when(power.when.as_deref())));
    }
    names
}

/// Keeps the failed search of a table, named by the table, on the cell's list;
/// any other error is handed back.
pub fn keep_failure(failures: &mut Vec<bench::SearchFailure>, table: &str, error: anyhow::Error) -> Result<()> {
    match error.downcast_ref::<bench::SearchFailure>() {
        Some(failure) => {
            failures.push(bench::SearchFailure { label: table.to_string(), ..failure.clone() });
            Ok(())
        }
        None => Err(error),
    }
}

/// Names of the side states that a pre-run kept and left out.
pub fn split_states<S>(label: &str, states: &[S], switching: &[bool], name: impl Fn(&S) -> String) -> (String, Vec<String>, Vec<String>) {
    let kept = states.iter().zip(switching).filter(|(_, s)| **s).map(|(x, _)| name(x)).collect();
    let dropped = states.iter().zip(switching).filter(|(_, s)| !**s).map(|(x, _)| name(x)).collect();
    (label.to_string(), kept, dropped)
}

/// What one edge of an input does in a state.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Edge {
    /// moves no output, so its energy is simulated over the slew index
    Measured,
    /// switches an output, whose own internal_power arc holds the energy
    Switching,
    /// the input cannot be at the level this edge leaves in the state
    Impossible,
}

/// A state of the other inputs and of the stored value, the waves that set
/// it, and what each edge of the input does in it.
pub struct QuietState {
    pub when: String,
    /// the pin's wave before the measured edge or edges, and the other inputs
    pub pin_wave: Wave,
    pub others: Vec<(String, Wave)>,
    /// outputs by node, and the level the state holds them at
    pub outputs: Vec<(&'static str, bool)>,
    /// time by which the waves have set the state
    pub settled: f64,
    pub rise: Edge,
    pub fall: Edge,
}

/// An input and every state it can toggle in. The first state has both
/// edges measured and also gives the pin capacitance.
pub struct QuietInput {
    pub pin: &'static str,
    pub name: &'static str,
    /// the pin rests high and pulses low
    pub rests_high: bool,
    pub states: Vec<QuietState>,
}

/// Time given to a stored value that a clock edge sets before the toggle.
pub const STATE_SETTLE: f64 = 2e-9;
/// Time from the warm-up toggle of an input to its measured edges.
pub const WARM_UP: f64 = 2e-9;
/// Window of the static current before an input's measured edge.
pub const QUIET_WINDOW: f64 = 0.3e-9;

/// `(A * !B * ...)` from pin levels, as the `when` of an internal_power group.
pub fn power_when(levels: &[(&str, bool)]) -> String {
    let terms: Vec<String> = levels.iter().map(|(name, high)| if *high { name.to_string() } else { format!("!{name}") }).collect();
    if terms.len() == 1 {
        terms[0].clone()
    } else {
        format!("({})", terms.join(" * "))
    }
}

/// Whether an output that swung between `low` and `peak` stayed within 10 %
/// of the supply of the level it must hold.
pub fn still(low: f64, peak: f64, high: bool, vdd: f64) -> bool {
    if high {
        low > (1.0 - RUNT) * vdd
    } else {
        peak < RUNT * vdd
    }
}

/// Pin capacitance (charge over swing at the second index slew, in the first
/// state) and one power group for each state. A state with both edges
/// measured toggles the pin away and back in one run, a state with one
/// measured edge runs that edge alone, and an edge that is not measured is
/// written as a scalar 0.
pub fn quiet_input(bench: &Bench, result: &mut CellResult, input: &QuietInput, loads: &[(String, f64)]) -> Result<()> {
    let vdd = bench.corner.vdd;
    let Some(first_state) = input.states.first() else {
        bail!("{} of {} has no state to toggle in", input.name, bench.cell);
    };
    if (first_state.rise, first_state.fall) != (Edge::Measured, Edge::Measured) {
        bail!("{} of {}: the capacitance state {} does not toggle both ways", input.name, bench.cell, first_state.when);
    }
    let level = |high: bool| if high { vdd } else { 0.0 };
    let mut windows = Vec::new();
    let mut points = Vec::new();
    let mut owners = Vec::new();
    for (number, state) in input.states.iter().enumerate() {
        let pair = state.rise == Edge::Measured && state.fall == Edge::Measured;
        let single = match (state.rise, state.fall) {
            (Edge::Measured, Edge::Measured) => None,
            (Edge::Measured, _) => Some(true),
            (_, Edge::Measured) => Some(false),
            _ => continue,
        };
        let outputs: Vec<&str> = state.outputs.iter().map(|(name, _)| *name).collect();
        for slew in grid::SLEWS {
            let ramp = ramp_time(slew);
            let setting_end = 1.0e-9 + state.settled;
            let mut others = state.others.clone();
            let (start, tstop, mut measures) = if pair {
                // a floating node can hold charge from how the state was set
                // (the first GATE fall of sg13g2_lgcp_1 with its latch holding 1
                // drew 1.74 fJ, every later one 1.50 fJ), so the measured pair
                // follows one toggle of the pin there and back
                let (away, back) = if input.rests_high { (0.0, vdd) } else { (vdd, 0.0) };
                let warm = setting_end + ramp / 2.0;
                let warm_back = warm + ramp + 1.0e-9;
                let first = warm_back + ramp + WARM_UP;
                let second = first + ramp + 1.0e-9;
                let tstop = second + ramp / 2.0 + 1.0e-9;
                let start = first - ramp / 2.0 - 10e-12;
                let middle = second - ramp / 2.0 - 10e-12;
                let wave = state.pin_wave.clone().edge(warm, slew, away).edge(warm_back, slew, back).edge(first, slew, away).edge(second, slew, back);
                others.push((input.pin.to_string(), wave));
                windows.push((middle - start, tstop - middle));
                let measures = vec![
                    Measure::PinCharge { name: "first_charge".into(), pin: input.pin.into(), from: start, to: middle },
                    Measure::PinCharge { name: "second_charge".into(), pin: input.pin.into(), from: middle, to: tstop },
                    Measure::Charge { name: "first_supply".into(), from: start, to: middle },
                    Measure::Charge { name: "second_supply".into(), from: middle, to: tstop },
                    Measure::Charge { name: "quiet".into(), from: start - QUIET_WINDOW, to: start },
                ];
                (warm - ramp / 2.0 - 10e-12, tstop, measures)
            } else {
                let first = setting_end + ramp / 2.0;
                let start = first - ramp / 2.0 - 10e-12;
                let tstop = first + ramp / 2.0 + 1.0e-9;
                others.push((input.pin.to_string(), state.pin_wave.clone().edge(first, slew, level(single == Some(true)))));
                windows.push((tstop - start, 0.0));
                let quiet = Measure::Charge { name: "quiet".into(), from: start - QUIET_WINDOW, to: start };
                (start, tstop, vec![Measure::Charge { name: "first_supply".into(), from: start, to: tstop }, quiet])
            };
            measures.extend(swing_measures(&outputs, start, tstop));
            points.push(Point { waves: others, loads: loads.to_vec(), tstop, tmax: step_for(slew), measures });
            owners.push(number);
        }
    }
    let values = bench.sweep(&format!("pin {}", input.name), &points, grid::SLEWS.len())?;

    // the enumeration says a measured edge moves no output, so an output off its level is an error
    for (index, value) in values.iter().enumerate() {
        let state = &input.states[owners[index]];
        for (output, high) in &state.outputs {
            let (low, peak) = (value[&format!("{output}_low")], value[&format!("{output}_high")]);
            if !still(low, peak, *high, vdd) {
                bail!(
                    "{} of {} toggled at {:.4} ns in {}: {output} went from {low:.3} V to {peak:.3} V, where it must stay {}",
                    input.name,
                    bench.cell,
                    grid::SLEWS[index % grid::SLEWS.len()] * 1e9,
                    state.when,
                    if *high { "high" } else { "low" }
                );
            }
        }
    }

    for (number, state) in input.states.iter().enumerate() {
        let range: Vec<usize> = (0..owners.len()).filter(|index| owners[*index] == number).collect();
        let mut first_energy = Vec::new();
        let mut second_energy = Vec::new();
        for index in &range {
            let (value, (first_time, second_time)) = (&values[*index], windows[*index]);
            let leak = -value["quiet"] / QUIET_WINDOW;
            first_energy.push(vdd * (-value["first_supply"] - leak * first_time));
            if let Some(second) = value.get("second_supply") {
                second_energy.push(vdd * (-second - leak * second_time));
            }
        }
        if number == 0 {
            // a rising input draws charge from its source, a falling one returns it
            let at = &values[range[1]];
            let (rise_charge, fall_charge) = if input.rests_high { (at["second_charge"], at["first_charge"]) } else { (at["first_charge"], at["second_charge"]) };
            result.capacitance.insert(input.name.into(), PinCap { rise: -rise_charge / vdd, fall: fall_charge / vdd });
        }
        let table = |energy: Vec<f64>| TableKind::Slew1(grid::SLEWS.to_vec(), energy);
        let (rise, fall) = match (state.rise, state.fall) {
            (Edge::Measured, Edge::Measured) if input.rests_high => (table(second_energy), table(first_energy)),
            (Edge::Measured, Edge::Measured) => (table(first_energy), table(second_energy)),
            (Edge::Measured, _) => (table(first_energy), TableKind::Zero),
            (_, Edge::Measured) => (TableKind::Zero, table(first_energy)),
            _ => (TableKind::Zero, TableKind::Zero),
        };
        result.power.push(PowerGroup { pin: input.name.into(), related: None, when: Some(state.when.clone()), rise, fall });
    }
    bench.progress(&format!("pin {}", input.name));
    Ok(())
}

/// A state held for 200 us, with the measures of its static power.
pub fn leakage_point(waves: Vec<(String, Wave)>, inputs: &[&str], output: &str, loads: Vec<(String, f64)>) -> Point {
    let mut measures = Vec::new();
    for (prefix, from, to) in LEAK_WINDOWS {
        measures.push(Measure::Charge { name: format!("{prefix}vdd_charge"), from, to });
        for pin in inputs {
            measures.push(Measure::PinCharge { name: format!("{prefix}{pin}_charge"), pin: pin.to_string(), from, to });
        }
    }
    measures.push(Measure::Value { name: "output_level".into(), pin: output.into(), at: LEAK_TO });
    Point { waves, loads, tstop: LEAK_TO, tmax: 100e-9, measures }
}

/// Power drawn from the supply and from every input held high, in W, in the
/// last window of a point held `stretch` times as long as `leakage_point`
/// holds it; a power that still moves between the windows is an error.
pub fn static_power(value: &Values, vdd: f64, levels: &[(&str, bool)], stretch: f64) -> Result<f64> {
    let window = |(prefix, from, to): (&str, f64, f64)| -> f64 {
        let mut energy = -vdd * value[&format!("{prefix}vdd_charge")];
        for (pin, high) in levels {
            if *high {
                energy -= vdd * value[&format!("{prefix}{pin}_charge")];
            }
        }
        energy / ((to - from) * stretch)
    };
    let (early, last) = (window(LEAK_WINDOWS[0]), window(LEAK_WINDOWS[1]));
    if !settled(early, last) {
        anyhow::bail!(
            "static power moved from {:.1} pW at {:.0} us to {:.1} pW at {:.0} us",
            early * 1e12,
            LEAK_WINDOWS[0].2 * stretch * 1e6,
            last * 1e12,
            LEAK_WINDOWS[1].2 * stretch * 1e6
        );
    }
    Ok(last)
}

/// A leakage point with its time axis, windows and time step stretched.
/// The input edges keep their times, so the state is set as before.
pub fn held_longer(point: &Point, stretch: f64) -> Point {
    let measures = point
        .measures
        .iter()
        .map(|measure| match measure {
            Measure::Charge { name, from, to } => Measure::Charge { name: name.clone(), from: from * stretch, to: to * stretch },
            Measure::PinCharge { name, pin, from, to } => Measure::PinCharge { name: name.clone(), pin: pin.clone(), from: from * stretch, to: to * stretch },
            Measure::Value { name, pin, at } => Measure::Value { name: name.clone(), pin: pin.clone(), at: at * stretch },
            other => other.clone(),
        })
        .collect();
    Point { waves: point.waves.clone(), loads: point.loads.clone(), tstop: point.tstop * stretch, tmax: point.tmax * stretch, measures }
}

/// Values and static power of every leakage point. The points run as
/// `leakage_point` holds them, and each whose power still moves runs again
/// held twice as long, up to `LEAK_DOUBLINGS` times.
pub fn hold_until_settled(
    points: &[Point],
    levels: &[Vec<(&str, bool)>],
    vdd: f64,
    mut run: impl FnMut(&[Point]) -> Result<Vec<Values>>,
) -> Result<Vec<(Values, f64)>> {
    if points.len() != levels.len() {
        bail!("{} leakage points and {} sets of levels", points.len(), levels.len());
    }
    let mut found: Vec<Option<(Values, f64)>> = vec![None; points.len()];
    let mut moving: Vec<usize> = (0..points.len()).collect();
    let mut last_error = None;
    for doubling in 0..=LEAK_DOUBLINGS {
        if moving.is_empty() {
            break;
        }
        let stretch = f64::from(1u32 << doubling);
        let held: Vec<Point> = moving.iter().map(|&index| if doubling == 0 { points[index].clone() } else { held_longer(&points[index], stretch) }).collect();
        let values = run(&held)?;
        if values.len() != held.len() {
            bail!("{} leakage points ran and {} came back", held.len(), values.len());
        }
        let mut still = Vec::new();
        for (&index, value) in moving.iter().zip(values) {
            match static_power(&value, vdd, &levels[index], stretch) {
                Ok(power) => found[index] = Some((value, power)),
                Err(error) => {
                    last_error = Some(error.context(format!("leakage state {index}")));
                    still.push(index);
                }
            }
        }
        moving = still;
    }
    if let Some(error) = last_error.filter(|_| !moving.is_empty()) {
        return Err(error.context(format!("{} leakage states still move after {} doublings of the hold", moving.len(), LEAK_DOUBLINGS)));
    }
    Ok(found.into_iter().map(|entry| entry.expect("every state settled")).collect())
}

/// `hold_until_settled` on the cell's own deck.
pub fn settled_leakage(bench: &Bench, points: &[Point], levels: &[Vec<(&str, bool)>]) -> Result<Vec<(Values, f64)>> {
    hold_until_settled(points, levels, bench.corner.vdd, |held| bench.sweep("leakage", held, held.len()))
}

pub fn settled(early: f64, last: f64) -> bool {
    (last - early).abs() <= LEAK_SETTLED * last.abs()
}

/// `A&!B&...` from pin levels.
pub fn state_when(levels: &[(&str, bool)]) -> String {
    levels.iter().map(|(name, high)| if *high { name.to_string() } else { format!("!{name}") }).collect::<Vec<_>>().join("&")
}

/// Waves for pins held at a level.
pub fn held(pin: &str, level: f64) -> (String, Wave) {
    (pin.to_string(), Wave::new(level))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn state(delay: f64, slew: f64) -> Vec<Values> {
        vec![Values::from([("d".to_string(), delay), ("s".to_string(), slew)])]
    }

    #[test]
    fn each_measure_takes_its_worst_state_in_either_order() {
        let fast = state(100e-12, 30e-12);
        let slow = state(120e-12, 20e-12);
        for order in [vec![fast.clone(), slow.clone()], vec![slow.clone(), fast.clone()]] {
            let kept = slowest(&order, &["d", "s"]).unwrap();
            assert_eq!(kept[0]["d"], 120e-12);
            assert_eq!(kept[0]["s"], 30e-12);
        }
        assert!(slowest(&[], &["d"]).is_err());
        assert!(slowest(&[state(1.0, 1.0)], &["x"]).is_err());
    }

    #[test]
    fn an_output_may_move_just_under_a_tenth_of_the_supply() {
        assert!(still(0.0, 0.1079, false, 1.08));
        assert!(!still(0.0, 0.1081, false, 1.08));
        assert!(still(0.9721, 1.08, true, 1.08));
        assert!(!still(0.9719, 1.08, true, 1.08));
        // a full swing either way
        assert!(!still(0.0, 1.08, false, 1.08));
        assert!(!still(0.0, 1.08, true, 1.08));
    }

    #[test]
    fn a_narrow_pulse_turns_into_a_triangle_of_the_same_slope() {
        let text = pulse_expr("3n", "offset", "slew_c", 0.0, 1.08);
        assert!(text.contains("min((slew_c/0.6),offset)"), "{text}");
        assert!(text.starts_with("0 0e0 '3n-(slew_c/0.6)/2' 0e0"), "{text}");
    }

    #[test]
    fn the_greater_limit_of_two_starts_stands_in_either_order() {
        use super::bench::Found::{Accepted, Limit};
        assert_eq!(greater(Limit(-12e-12), Limit(-10e-12)), Limit(-10e-12));
        assert_eq!(greater(Limit(-10e-12), Limit(-12e-12)), Limit(-10e-12));
        assert_eq!(greater(Limit(5e-12), Accepted), Limit(5e-12));
        // an accepted centre stands only while the other start passes at its upper bound
        assert_eq!(greater(Accepted, Accepted), Accepted);
        assert_eq!(greater(Accepted, Limit(7e-12)), Limit(7e-12));
    }
}

#[cfg(test)]
mod leakage_tests {
    use super::*;

    #[test]
    fn static_power_must_settle_between_its_windows() {
        let bound = 1000.0 * LEAK_SETTLED;
        assert!(settled(1000.0 - 0.99 * bound, 1000.0));
        assert!(settled(1000.0 + 0.99 * bound, 1000.0));
        assert!(!settled(1000.0 - 1.01 * bound, 1000.0));
        assert!(!settled(1000.0 + 1.01 * bound, 1000.0));
        assert!(!settled(1000.0, 1000.0 - 1.01 * bound));
    }

    fn windows(early: f64, last: f64, stretch: f64) -> Values {
        let mut value = Values::new();
        for ((prefix, from, to), power) in LEAK_WINDOWS.iter().zip([early, last]) {
            let width = (to - from) * stretch;
            value.insert(format!("{prefix}vdd_charge"), -power * width);
            value.insert(format!("{prefix}clk_charge"), -1e-9 * width);
            value.insert("output_level".into(), 0.0);
        }
        value
    }

    #[test]
    fn a_drifting_state_is_an_error_and_a_settled_one_gives_its_last_window() {
        let vdd = 1.0;
        let power = static_power(&windows(2000e-12, 2001e-12, 1.0), vdd, &[("clk", false)], 1.0).unwrap();
        assert!((power - 2001e-12).abs() < 1e-15);
        let with_pin = static_power(&windows(2000e-12, 2001e-12, 1.0), vdd, &[("clk", true)], 1.0).unwrap();
        assert!((with_pin - (2001e-12 + 1e-9)).abs() < 1e-15);
        assert!(static_power(&windows(1808e-12, 1914e-12, 1.0), vdd, &[("clk", false)], 1.0).is_err());

        // a stretched hold divides by its own, wider windows
        let stretched = static_power(&windows(2000e-12, 2001e-12, 4.0), vdd, &[("clk", false)], 4.0).unwrap();
        assert!((stretched - 2001e-12).abs() < 1e-15);
    }

    #[test]
    fn a_longer_hold_stretches_the_windows_and_step_but_not_the_edges() {
        let point = leakage_point(vec![("clk".into(), Wave::new(0.0).edge(1e-9, 50e-12, 1.08))], &["clk"], "q", vec![]);
        let held = held_longer(&point, 4.0);
        assert_eq!(held.waves[0].1.points(), point.waves[0].1.points());
        assert_eq!((held.tstop, held.tmax), (4.0 * LEAK_TO, 4.0 * point.tmax));
        let window = |p: &Point, wanted: &str| {
            p.measures
                .iter()
                .find_map(|m| match m {
                    Measure::Charge { name, from, to } if name == wanted => Some((*from, *to)),
                    _ => None,
                })
                .unwrap()
        };
        assert_eq!(window(&held, "early_vdd_charge"), (4.0 * 99.9e-6, 4.0 * 100.0e-6));
        assert_eq!(window(&held, "vdd_charge"), (4.0 * 199.9e-6, 4.0 * 200.0e-6));
        assert!(held.measures.iter().any(|m| matches!(m, Measure::Value { at, .. } if *at == 4.0 * LEAK_TO)));
    }

    // a model state whose power falls as 1/t: moves of 22/t pW between the
    // windows at t/2 and t (in units of 100 us), read against a bound of 0.5 %
    fn decaying(settle_pw: f64) -> impl FnMut(&[Point]) -> Result<Vec<Values>> {
        move |points: &[Point]| {
            Ok(points
                .iter()
                .map(|point| {
                    let stretch = point.tstop / LEAK_TO;
                    let at = |t: f64| (settle_pw + 0.3 * 2.0 / t) * 1e-12;
                    windows(at(stretch), at(2.0 * stretch), stretch)
                })
                .collect())
        }
    }

    #[test]
    fn a_moving_state_is_held_longer_until_it_settles() {
        let points = vec![leakage_point(vec![], &["clk"], "q", vec![]); 2];
        let levels = vec![vec![("clk", false)]; 2];
        let mut holds = Vec::new();
        let mut run = decaying(21.5);
        let found = hold_until_settled(&points, &levels, 1.0, |held| {
            holds.push((held.len(), held[0].tstop / LEAK_TO));
            run(held)
        })
        .unwrap();
        // 0.30 pW, 0.15 pW then 0.075 pW of 21.5 pW: settled at the second doubling
        assert_eq!(holds, vec![(2, 1.0), (2, 2.0), (2, 4.0)]);
        assert!((found[0].1 - (21.5 + 0.3 / 4.0) * 1e-12).abs() < 1e-18);
    }

    #[test]
    fn a_state_that_still_moves_after_the_last_doubling_is_an_error() {
        let points = vec![leakage_point(vec![], &["clk"], "q", vec![])];
        let levels = vec![vec![("clk", false)]];
        // settled just inside and just past the bound at the last doubling:
        // a move of 0.3/16 pW against 0.5 % of the power
        let limit = 0.3 / 16.0 / LEAK_SETTLED;
        assert!(hold_until_settled(&points, &levels, 1.0, decaying(limit * 1.01)).is_ok());
        let error = hold_until_settled(&points, &levels, 1.0, decaying(limit * 0.97)).unwrap_err();
        assert!(format!("{error:#}").contains("still move after 4 doublings"), "{error:#}");
    }

    #[test]
    fn a_run_that_returns_too_few_points_is_an_error() {
        let points = vec![leakage_point(vec![], &["clk"], "q", vec![]); 2];
        let levels = vec![vec![("clk", false)]; 2];
        assert!(hold_until_settled(&points, &levels, 1.0, |held| Ok(vec![windows(1e-12, 1e-12, 1.0); held.len() - 1])).is_err());
        assert!(hold_until_settled(&points, &levels[..1], 1.0, |held| Ok(vec![windows(1e-12, 1e-12, 1.0); held.len()])).is_err());
        assert!(hold_until_settled(&points, &levels, 1.0, |_| Err(anyhow!("ngspice failed"))).is_err());
    }
}

#[cfg(test)]
mod failure_tests {
    use super::*;
    use bench::{Gate, SearchFailure};

    struct Failing(Gate);

    impl Source for Failing {
        fn grid(&self, points: &[(f64, f64)]) -> Result<Vec<Values>> {
            let params = vec![("slew_c".to_string(), points[0].0), ("slew_r".to_string(), points[0].1)];
            Err(SearchFailure { label: "setup grid sg13g2_dfrbp_1 ss_125C_1v08".into(), params, gate: self.0 }.into())
        }
    }

    #[test]
    fn a_failed_search_is_kept_under_its_table_and_other_errors_stop_the_cell() {
        let gate = Gate::Unproved { trials: 11 };
        let error = grid::refine(&["limit"], &grid::CONSTRAINT_SLEWS, &grid::CONSTRAINT_SLEWS, true, &Failing(gate)).unwrap_err();
        let mut failures = Vec::new();
        keep_failure(&mut failures, "setup_rising rise_constraint D", error.context("deck")).unwrap();
        assert_eq!(failures.len(), 1);
        assert_eq!((failures[0].label.as_str(), failures[0].gate), ("setup_rising rise_constraint D", gate));
        assert_eq!(failures[0].params[0], ("slew_c".to_string(), grid::CONSTRAINT_SLEWS[0]));
        assert!(keep_failure(&mut failures, "hold_rising rise_constraint D", anyhow!("ngspice ended with exit status 1")).is_err());
        assert_eq!(failures.len(), 1);
    }
}

#[cfg(test)]
mod subset_tests {
    use super::*;

    #[test]
    fn the_subset_is_the_corners_and_the_middle() {
        let points = subset(&[1.0, 2.0, 3.0, 4.0, 5.0], &[10.0, 20.0, 30.0]);
        assert_eq!(points, vec![(1.0, 10.0), (1.0, 30.0), (3.0, 20.0), (5.0, 10.0), (5.0, 30.0)]);
        assert_eq!(subset(&[1.0, 2.0, 3.0, 4.0], &[]), vec![(1.0, 0.0), (3.0, 0.0), (4.0, 0.0)]);
    }

    #[test]
    fn the_middle_is_one_point() {
        assert_eq!(Subset::Middle.points(&[1.0, 2.0, 3.0, 4.0, 5.0], &[10.0, 20.0, 30.0]), vec![(3.0, 20.0)]);
        assert_eq!(Subset::Middle.points(&[1.0, 2.0, 3.0, 4.0], &[]), vec![(3.0, 0.0)]);
        assert_eq!(Subset::CornersAndMiddle.points(&[1.0, 2.0, 3.0], &[]), subset(&[1.0, 2.0, 3.0], &[]));
    }

    // a rebuild on a committed library takes its index only where it was
    // written on the cell's own loads
    #[test]
    fn a_committed_load_index_must_hold_the_cell_loads() {
        let narrow = [0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12, 0.108e-12, 0.18e-12, 0.3e-12];
        let wide = [0.001e-12, 0.0468e-12, 0.078e-12, 0.1296e-12, 0.216e-12, 0.36e-12, 0.6e-12];
        let refined = [0.001e-12, 0.0239e-12, 0.0468e-12, 0.078e-12, 0.1296e-12, 0.216e-12, 0.36e-12, 0.48e-12, 0.6e-12];
        holds_loads(&refined, &wide).unwrap();
        holds_loads(&narrow, &narrow).unwrap();
        assert!(holds_loads(&narrow, &wide).is_err());
        assert!(holds_loads(&wide, &narrow).is_err());
        assert!(holds_loads(&refined[1..], &wide).is_err());
        assert!(holds_loads(&refined[..refined.len() - 1], &wide).is_err());
        // as read back from the six decimals of a written index
        let read: Vec<f64> = wide.iter().map(|c| format!("{:.6}", c * 1e12).parse::<f64>().unwrap() * 1e-12).collect();
        holds_loads(&read, &wide).unwrap();
    }
}
