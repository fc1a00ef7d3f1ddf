pub mod bench;
pub mod ff;
pub mod grid;
pub mod icg;

use crate::deck::{num, ramp_time, Wave};
use crate::table::Table;
use anyhow::{anyhow, bail, Result};
use bench::{Bench, Measure, Point, Search, SearchPoint};
use grid::{Refined, Values};
use std::collections::BTreeMap;

pub const KNOWN: [&str; 2] = ["sg13g2_dfrbp_1", "sg13g2_lgcp_1"];

/// Slew of the inputs that only set up a state.
pub const SETUP_SLEW: f64 = 0.05e-9;
/// Load on the outputs during constraint and pulse-width searches.
pub const SEARCH_LOAD: f64 = 0.001e-12;
/// Push-out of the output delay over its relaxed value that ends a search.
pub const PUSH_OUT: f64 = 1.05;
/// Share of the supply that a gated output may reach and still count as off.
pub const RUNT: f64 = 0.1;
/// Share of the supply that a pulse must reach to count as full swing.
pub const FULL: f64 = 0.9;

/// Window of the static current. Some internal nodes drift for hundreds of
/// nanoseconds after the state is set, so the current is read 2 us later.
pub const LEAK_FROM: f64 = 1.9e-6;
pub const LEAK_TO: f64 = 2.0e-6;

/// Time for an output to settle into a load.
pub fn settle(load: f64) -> f64 {
    0.5e-9 + 15_000.0 * load
}

pub fn step_for(slew: f64) -> f64 {
    (ramp_time(slew) / 10.0).clamp(2e-12, 50e-12)
}

#[derive(Clone, Debug)]
pub struct TimingGroup {
    pub pin: String,
    pub related: String,
    pub timing_type: Option<String>,
    pub sense: Option<String>,
    pub when: Option<String>,
    /// Liberty table name (cell_rise, rise_constraint, ...) and its table in SI units
    pub tables: Vec<(String, TableKind)>,
}

#[derive(Clone, Debug)]
pub enum TableKind {
    /// slew by load, or constrained by related slew
    Delay(Table),
    Constraint(Table),
    /// a single axis: constrained or input slew
    Slew1(Vec<f64>, Vec<f64>),
}

#[derive(Clone, Debug)]
pub struct PowerGroup {
    pub pin: String,
    pub related: Option<String>,
    pub when: Option<String>,
    pub rise: TableKind,
    pub fall: TableKind,
}

#[derive(Clone, Debug)]
pub struct PinCap {
    pub rise: f64,
    pub fall: f64,
}

#[derive(Clone, Debug, Default)]
pub struct CellResult {
    pub name: String,
    pub timing: Vec<TimingGroup>,
    pub power: Vec<PowerGroup>,
    pub capacitance: BTreeMap<String, PinCap>,
    pub leakage: Vec<(String, f64)>,
    /// tables that still miss after refinement, with the worst centre error
    pub misses: Vec<grid::Miss>,
    pub simulated: usize,
    /// states that the side-state pre-runs kept and left out, by arc
    pub side_states: Vec<(String, Vec<String>, Vec<String>)>,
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

/// Keeps, at every point, the values of the slowest state by `by`.
pub fn slowest(per_state: &[Vec<Values>], by: &[(&str, &[&str])]) -> Result<Vec<Values>> {
    let count = per_state.first().map(|s| s.len()).ok_or_else(|| anyhow!("no switching side state"))?;
    let mut out = vec![Values::new(); count];
    for (index, merged) in out.iter_mut().enumerate() {
        for (delay, followers) in by {
            let mut best: Option<&Values> = None;
            for state in per_state {
                let values = &state[index];
                let value = values.get(*delay).ok_or_else(|| anyhow!("{delay} missing"))?;
                if best.map(|b| *value > b[*delay]).unwrap_or(true) {
                    best = Some(values);
                }
            }
            let best = best.ok_or_else(|| anyhow!("no state for {delay}"))?;
            merged.insert(delay.to_string(), best[*delay]);
            for name in *followers {
                let value = best.get(*name).ok_or_else(|| anyhow!("{name} missing"))?;
                merged.insert(name.to_string(), *value);
            }
        }
    }
    Ok(out)
}

/// A constraint or pulse-width table from its searches, refined like the
/// delay tables where it has two axes.
pub fn constraint_table(
    bench: &Bench,
    procedure: &str,
    search: &Search,
    slews_1: &[f64],
    slews_2: Option<&[f64]>,
    params: (&str, Option<&str>),
    refine: bool,
) -> Result<(TableKind, Refined)> {
    let evaluate = |points: &[(f64, f64)]| -> Result<Vec<Values>> {
        let mut order: Vec<usize> = (0..points.len()).collect();
        // neighbours follow each other, so each bracket starts near its limit
        order.sort_by(|a, b| {
            let (pa, pb) = (points[*a], points[*b]);
            pa.0.partial_cmp(&pb.0).unwrap().then(pa.1.partial_cmp(&pb.1).unwrap())
        });
        let search_points: Vec<SearchPoint> = order
            .iter()
            .map(|i| {
                let mut list = vec![(params.0.to_string(), points[*i].0)];
                if let Some(second) = params.1 {
                    list.push((second.to_string(), points[*i].1));
                }
                SearchPoint { params: list }
            })
            .collect();
        let limits = bench.searches(&[(procedure.to_string(), search.clone(), search_points)])?.remove(0);
        let mut out = vec![Values::new(); points.len()];
        for (position, index) in order.iter().enumerate() {
            out[*index].insert("limit".to_string(), limits[position]);
        }
        Ok(out)
    };
    match slews_2 {
        Some(second) => {
            let refined = grid::refine(&["limit"], slews_1, second, refine, evaluate)?;
            Ok((TableKind::Constraint(refined.tables["limit"].clone()), refined))
        }
        None => {
            let points: Vec<(f64, f64)> = slews_1.iter().map(|s| (*s, 0.0)).collect();
            let values = evaluate(&points)?;
            let limits = values.iter().map(|v| v["limit"]).collect();
            let refined = Refined { tables: BTreeMap::new(), misses: vec![], simulated: points.len(), rounds: 0 };
            Ok((TableKind::Slew1(slews_1.to_vec(), limits), refined))
        }
    }
}

pub fn characterise(bench: &Bench, refine: bool) -> Result<CellResult> {
    match bench.cell.as_str() {
        "sg13g2_dfrbp_1" => ff::characterise(bench, refine),
        "sg13g2_lgcp_1" => icg::characterise(bench, refine),
        other => bail!("{other} is not a cell Nejit characterises"),
    }
}

/// Waves for pins held at a level.
pub fn held(pin: &str, level: f64) -> (String, Wave) {
    (pin.to_string(), Wave::new(level))
}
