use crate::table::Table;
use anyhow::{anyhow, Result};
use std::collections::{BTreeMap, BTreeSet};

pub type Values = BTreeMap<String, f64>;

/// Kit slew index, in s. The load index is the cell's own (`Description::loads`).
pub const SLEWS: [f64; 7] = [0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, 2.5074e-9];
/// Every other point of the delay index, so that the strong bend of the
/// constraints below 0.2 ns is not left to refinement alone.
pub const CONSTRAINT_SLEWS: [f64; 4] = [0.0186e-9, 0.174e-9, 0.6408e-9, 2.5074e-9];

pub const ROUNDS: usize = 4;
pub const MAX_POINTS: usize = 25;
pub const CENTRE_PCT: f64 = 2.5;
pub const CENTRE_ABS: f64 = 1e-12;

#[derive(Clone, Debug, Default)]
pub struct Refined {
    pub tables: BTreeMap<String, Table>,
    /// grid cells whose centre still misses: table, axis values, error in s
    pub misses: Vec<Miss>,
    /// points simulated in full, grid points and centres
    pub simulated: usize,
    /// grid points simulated, of those
    pub grid_points: usize,
    pub rounds: usize,
    pub centres_tried: usize,
    pub centres_accepted: usize,
}

#[derive(Clone, Debug)]
pub struct Miss {
    pub table: String,
    pub x1: f64,
    pub x2: f64,
    pub simulated: f64,
    pub estimated: f64,
}

impl Miss {
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.estimated - self.simulated) / self.simulated.abs()
    }

    /// Where the centre lies: slews in ns, a load in pF.
    pub fn at(&self) -> String {
        if self.table.contains("constraint") {
            format!("{:.4} ns, {:.4} ns", self.x1 * 1e9, self.x2 * 1e9)
        } else {
            format!("{:.4} ns, {:.4} pF", self.x1 * 1e9, self.x2 * 1e12)
        }
    }
}

/// How a refinement centre came out.
#[derive(Clone, Debug)]
pub enum Centre {
    /// known to lie within the centre bound of its estimate, without a value
    Accepted,
    Simulated(Values),
}

/// What refinement asks of a table family: values at grid points, and an
/// outcome at each centre given the bilinear estimates of the gated measures.
pub trait Source {
    fn grid(&self, points: &[(f64, f64)]) -> Result<Vec<Values>>;

    /// Grid points that refinement added, with their estimates on the grid before.
    fn added(&self, points: &[(f64, f64)], _estimates: &[Values]) -> Result<Vec<Values>> {
        self.grid(points)
    }

    fn centres(&self, points: &[(f64, f64)], _estimates: &[Values]) -> Result<Vec<Centre>> {
        Ok(self.grid(points)?.into_iter().map(Centre::Simulated).collect())
    }
}

impl<F: Fn(&[(f64, f64)]) -> Result<Vec<Values>>> Source for F {
    fn grid(&self, points: &[(f64, f64)]) -> Result<Vec<Values>> {
        self(points)
    }
}

fn key(x1: f64, x2: f64) -> (u64, u64) {
    (x1.to_bits(), x2.to_bits())
}

fn bound(simulated: f64) -> f64 {
    (CENTRE_PCT / 100.0 * simulated.abs()).max(CENTRE_ABS)
}

pub fn misses(simulated: f64, estimated: f64) -> bool {
    (estimated - simulated).abs() > bound(simulated)
}

/// Half-width of the two trials around a centre's estimate. The centre bound
/// is a share of the simulated value, which lies within this width of the
/// estimate, so the share is taken of the estimate less the width: a centre
/// that holds the two trials never misses.
pub fn acceptance_bound(estimate: f64) -> f64 {
    let share = CENTRE_PCT / 100.0;
    (share * estimate.abs() / (1.0 + share)).max(CENTRE_ABS)
}

/// Second derivative from three points of an uneven axis.
fn divided(x: [f64; 3], y: [f64; 3]) -> f64 {
    2.0 * ((y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])) / (x[2] - x[0])
}

/// The part of a cell's centre error (estimate less simulation) that the
/// curvature along each axis explains: the divided second difference times
/// the cell width squared over 8, averaged over the point triples that hold
/// the cell and over its two edges.
pub fn explained(table: &Table, i: usize, j: usize) -> (f64, f64) {
    let along = |axis: &[f64], cell: usize, value: &dyn Fn(usize) -> f64| -> f64 {
        let width = axis[cell + 1] - axis[cell];
        let mut sum = 0.0;
        let mut count = 0;
        for first in [cell.wrapping_sub(1), cell] {
            if first == usize::MAX || first + 2 >= axis.len() {
                continue;
            }
            let x = [axis[first], axis[first + 1], axis[first + 2]];
            sum += divided(x, [value(first), value(first + 1), value(first + 2)]);
            count += 1;
        }
        if count == 0 {
            return 0.0;
        }
        sum / count as f64 * width * width / 8.0
    };
    let first = (along(&table.index_1, i, &|k| table.values[k][j]) + along(&table.index_1, i, &|k| table.values[k][j + 1])) / 2.0;
    let second = (along(&table.index_2, j, &|k| table.values[i][k]) + along(&table.index_2, j, &|k| table.values[i + 1][k])) / 2.0;
    (first, second)
}

/// Axes to split for a centre that misses: the one that explains more of the
/// error, and the other as well where the error left after the first split
/// (a quarter of its part) would still be over the bound.
pub fn axes_to_split(explained: (f64, f64), bound: f64) -> (bool, bool) {
    let (first, second) = explained;
    if first.abs() >= second.abs() {
        (true, (first / 4.0 + second).abs() > bound)
    } else {
        ((second / 4.0 + first).abs() > bound, true)
    }
}

/// Adds the wanted midpoints to an axis, the ones that explain the largest
/// errors first, up to `MAX_POINTS`.
fn grow(axis: &mut Vec<f64>, mut wanted: Vec<(f64, f64)>) -> usize {
    wanted.sort_by(|a, b| b.1.total_cmp(&a.1));
    let mut added = 0;
    for (point, _) in wanted {
        if axis.len() >= MAX_POINTS {
            break;
        }
        if !axis.contains(&point) {
            axis.push(point);
            added += 1;
        }
    }
    axis.sort_by(|a, b| a.total_cmp(b));
    added
}

/// Outcomes of the centres not yet seen, counted into `out`.
fn run_centres(source: &(impl Source + ?Sized), pending: Vec<(f64, f64)>, estimates: &[Values], out: &mut Refined) -> Result<Vec<((f64, f64), Centre)>> {
    if pending.is_empty() {
        return Ok(vec![]);
    }
    let outcomes = source.centres(&pending, estimates)?;
    if outcomes.len() != pending.len() {
        return Err(anyhow!("centre evaluation returned {} of {} points", outcomes.len(), pending.len()));
    }
    out.centres_tried += pending.len();
    for outcome in &outcomes {
        match outcome {
            Centre::Accepted => out.centres_accepted += 1,
            Centre::Simulated(_) => out.simulated += 1,
        }
    }
    Ok(pending.into_iter().zip(outcomes).collect())
}

/// Simulates the grid, then the centre of every grid cell, and splits the
/// axis that explains the miss of each cell whose centre misses the bilinear
/// estimate of a gated table, for a bounded number of rounds.
pub fn refine(gated: &[&str], slews: &[f64], loads: &[f64], refine: bool, source: &(impl Source + ?Sized)) -> Result<Refined> {
    let mut axis_1 = slews.to_vec();
    let mut axis_2 = loads.to_vec();
    let mut memo: BTreeMap<(u64, u64), Values> = BTreeMap::new();
    let mut accepted: BTreeSet<(u64, u64)> = BTreeSet::new();
    let mut out = Refined::default();
    let mut before: Option<BTreeMap<String, Table>> = None;

    loop {
        let grid: Vec<(f64, f64)> = axis_1.iter().flat_map(|a| axis_2.iter().map(move |b| (*a, *b))).collect();
        let missing: Vec<(f64, f64)> = grid.into_iter().filter(|p| !memo.contains_key(&key(p.0, p.1))).collect();
        if !missing.is_empty() {
            let values = match &before {
                Some(tables) => {
                    let estimates: Vec<Values> = missing
                        .iter()
                        .map(|(x1, x2)| tables.iter().map(|(name, table)| (name.clone(), table.lookup(*x1, *x2))).collect())
                        .collect();
                    source.added(&missing, &estimates)?
                }
                None => source.grid(&missing)?,
            };
            if values.len() != missing.len() {
                return Err(anyhow!("evaluation returned {} of {} points", values.len(), missing.len()));
            }
            out.simulated += missing.len();
            out.grid_points += missing.len();
            for (point, value) in missing.into_iter().zip(values) {
                memo.insert(key(point.0, point.1), value);
            }
        }
        let tables = build(&axis_1, &axis_2, &memo)?;
        if !refine {
            out.tables = tables;
            return Ok(out);
        }

        // centres not yet simulated or accepted
        let mut cells = Vec::new();
        for i in 0..axis_1.len() - 1 {
            for j in 0..axis_2.len() - 1 {
                cells.push((i, j, (axis_1[i] + axis_1[i + 1]) / 2.0, (axis_2[j] + axis_2[j + 1]) / 2.0));
            }
        }
        let mut pending = Vec::new();
        let mut estimates = Vec::new();
        for (_, _, x1, x2) in &cells {
            let at = key(*x1, *x2);
            if memo.contains_key(&at) || accepted.contains(&at) {
                continue;
            }
            let mut estimate = Values::new();
            for name in gated {
                let table = tables.get(*name).ok_or_else(|| anyhow!("gated table {name} was not measured"))?;
                estimate.insert(name.to_string(), table.lookup(*x1, *x2));
            }
            pending.push((*x1, *x2));
            estimates.push(estimate);
        }
        for (point, outcome) in run_centres(source, pending, &estimates, &mut out)? {
            match outcome {
                Centre::Accepted => {
                    accepted.insert(key(point.0, point.1));
                }
                Centre::Simulated(values) => {
                    memo.insert(key(point.0, point.1), values);
                }
            }
        }

        let mut missed = Vec::new();
        let mut wanted_1 = Vec::new();
        let mut wanted_2 = Vec::new();
        for (i, j, x1, x2) in &cells {
            let Some(values) = memo.get(&key(*x1, *x2)) else {
                continue;
            };
            for name in gated {
                let table = &tables[*name];
                let sim = *values.get(*name).ok_or_else(|| anyhow!("{name} missing at a centre"))?;
                let est = table.lookup(*x1, *x2);
                if !misses(sim, est) {
                    continue;
                }
                missed.push(Miss { table: name.to_string(), x1: *x1, x2: *x2, simulated: sim, estimated: est });
                let parts = explained(table, *i, *j);
                let (first, second) = axes_to_split(parts, bound(sim));
                if first {
                    wanted_1.push((*x1, parts.0.abs() / bound(sim)));
                }
                if second {
                    wanted_2.push((*x2, parts.1.abs() / bound(sim)));
                }
            }
        }
        if missed.is_empty() || out.rounds == ROUNDS {
            out.tables = tables;
            out.misses = missed;
            return Ok(out);
        }
        let added = grow(&mut axis_1, wanted_1) + grow(&mut axis_2, wanted_2);
        if added == 0 {
            out.tables = tables;
            out.misses = missed;
            return Ok(out);
        }
        before = Some(tables);
        out.rounds += 1;
    }
}

/// One-axis form of `refine`: the midpoint of every interval is tried and an
/// interval whose midpoint misses the linear estimate is split. Points are
/// passed as (x, 0).
pub fn refine_1d(index: &[f64], refine: bool, source: &(impl Source + ?Sized)) -> Result<(Vec<f64>, Vec<f64>, Refined)> {
    let mut axis = index.to_vec();
    let mut memo: BTreeMap<u64, f64> = BTreeMap::new();
    let mut accepted: BTreeSet<u64> = BTreeSet::new();
    let mut out = Refined::default();
    let limit = |values: &Values| values.get("limit").copied().ok_or_else(|| anyhow!("no limit was measured"));
    loop {
        let missing: Vec<(f64, f64)> = axis.iter().filter(|x| !memo.contains_key(&x.to_bits())).map(|x| (*x, 0.0)).collect();
        if !missing.is_empty() {
            let values = if out.rounds == 0 {
                source.grid(&missing)?
            } else {
                let (known, limits): (Vec<f64>, Vec<f64>) = axis.iter().filter_map(|x| memo.get(&x.to_bits()).map(|v| (*x, *v))).unzip();
                let estimates: Vec<Values> = missing.iter().map(|(x, _)| Values::from([("limit".to_string(), crate::table::interpolate(&known, &limits, *x))])).collect();
                source.added(&missing, &estimates)?
            };
            if values.len() != missing.len() {
                return Err(anyhow!("evaluation returned {} of {} points", values.len(), missing.len()));
            }
            out.simulated += missing.len();
            out.grid_points += missing.len();
            for (point, value) in missing.into_iter().zip(values) {
                memo.insert(point.0.to_bits(), limit(&value)?);
            }
        }
        let values: Vec<f64> = axis.iter().map(|x| memo[&x.to_bits()]).collect();
        if !refine {
            return Ok((axis, values, out));
        }

        let mut pending = Vec::new();
        let mut estimates = Vec::new();
        for (i, pair) in axis.windows(2).enumerate() {
            let centre = (pair[0] + pair[1]) / 2.0;
            if memo.contains_key(&centre.to_bits()) || accepted.contains(&centre.to_bits()) {
                continue;
            }
            pending.push((centre, 0.0));
            estimates.push(Values::from([("limit".to_string(), (values[i] + values[i + 1]) / 2.0)]));
        }
        for (point, outcome) in run_centres(source, pending, &estimates, &mut out)? {
            match outcome {
                Centre::Accepted => {
                    accepted.insert(point.0.to_bits());
                }
                Centre::Simulated(value) => {
                    memo.insert(point.0.to_bits(), limit(&value)?);
                }
            }
        }

        let mut missed = Vec::new();
        for (i, pair) in axis.windows(2).enumerate() {
            let centre = (pair[0] + pair[1]) / 2.0;
            let Some(sim) = memo.get(&centre.to_bits()) else {
                continue;
            };
            let est = (values[i] + values[i + 1]) / 2.0;
            if misses(*sim, est) {
                missed.push(Miss { table: String::new(), x1: centre, x2: 0.0, simulated: *sim, estimated: est });
            }
        }
        if missed.is_empty() || out.rounds == ROUNDS {
            out.misses = missed;
            return Ok((axis, values, out));
        }
        let wanted = missed.iter().map(|m| (m.x1, (m.estimated - m.simulated).abs() / bound(m.simulated))).collect();
        if grow(&mut axis, wanted) == 0 {
            out.misses = missed;
            return Ok((axis, values, out));
        }
        out.rounds += 1;
    }
}

fn build(axis_1: &[f64], axis_2: &[f64], memo: &BTreeMap<(u64, u64), Values>) -> Result<BTreeMap<String, Table>> {
    let first = &memo[&key(axis_1[0], axis_2[0])];
    let mut tables = BTreeMap::new();
    for name in first.keys() {
        let mut rows = Vec::new();
        for a in axis_1 {
            let mut row = Vec::new();
            for b in axis_2 {
                let value = memo[&key(*a, *b)]
                    .get(name)
                    .ok_or_else(|| anyhow!("{name} missing at ({a:e}, {b:e})"))?;
                row.push(*value);
            }
            rows.push(row);
        }
        tables.insert(name.clone(), Table::new(axis_1.to_vec(), axis_2.to_vec(), rows)?);
    }
    Ok(tables)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOADS: [f64; 7] = [0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12, 0.108e-12, 0.18e-12, 0.3e-12];

    fn plane(points: &[(f64, f64)]) -> Result<Vec<Values>> {
        Ok(points
            .iter()
            .map(|(s, c)| Values::from([("d".to_string(), 1e-10 + 0.3 * s + 2000.0 * c)]))
            .collect())
    }

    fn limits(xs: &[(f64, f64)], curve: impl Fn(f64) -> f64) -> Result<Vec<Values>> {
        Ok(xs.iter().map(|(x, _)| Values::from([("limit".to_string(), curve(*x))])).collect())
    }

    #[test]
    fn a_plane_needs_no_refinement() {
        let refined = refine(&["d"], &SLEWS, &LOADS, true, &plane).unwrap();
        assert_eq!(refined.rounds, 0);
        assert!(refined.misses.is_empty());
        assert_eq!(refined.tables["d"].index_1.len(), 7);
        assert_eq!(refined.centres_tried, 36);
    }

    #[test]
    fn a_bend_in_slew_splits_the_slew_axis_alone() {
        let bent = |points: &[(f64, f64)]| -> Result<Vec<Values>> {
            Ok(points
                .iter()
                .map(|(s, c)| Values::from([("d".to_string(), 1e-10 + 0.5 * (s - 0.3e-9).abs() + 1000.0 * c)]))
                .collect())
        };
        let refined = refine(&["d"], &SLEWS, &LOADS, true, &bent).unwrap();
        assert!(refined.rounds >= 1);
        assert!(refined.tables["d"].index_1.len() > 7);
        assert!(refined.tables["d"].index_1.len() <= MAX_POINTS);
        assert_eq!(refined.tables["d"].index_2.len(), 7, "the load axis explains nothing");
    }

    #[test]
    fn a_curve_splits_and_a_line_does_not() {
        let (axis, values, refined) = refine_1d(&CONSTRAINT_SLEWS, true, &|xs: &[(f64, f64)]| limits(xs, |x| 1e-10 + 0.3 * x + 2e8 * x * x)).unwrap();
        assert!(refined.misses.is_empty());
        assert!(axis.len() > 4 && axis.len() < 12, "{axis:?}");
        assert_eq!(axis.len(), values.len());
        let (axis, _, refined) = refine_1d(&CONSTRAINT_SLEWS, true, &|xs: &[(f64, f64)]| limits(xs, |x| 1e-10 + 0.5 * x)).unwrap();
        assert_eq!(axis.len(), 4);
        assert_eq!(refined.simulated, 7);
    }

    #[test]
    fn the_centre_bound_is_the_larger_of_the_two() {
        // 2.5 % of 100 ps is 2.5 ps
        assert!(!misses(100e-12, 102.4e-12));
        assert!(misses(100e-12, 102.6e-12));
        // 1 ps floor for small values
        assert!(!misses(10e-12, 10.9e-12));
        assert!(misses(10e-12, 11.1e-12));
        assert!(misses(10e-12, 8.9e-12));
    }

    #[test]
    fn a_centre_within_the_acceptance_bound_never_misses() {
        for estimate in [-400e-12, -100e-12, -20e-12, 0.0, 15e-12, 100e-12, 400e-12] {
            let b = acceptance_bound(estimate);
            assert!(b >= CENTRE_ABS);
            for simulated in [estimate - 0.999 * b, estimate + 0.999 * b] {
                assert!(!misses(simulated, estimate), "{simulated:e} around {estimate:e}");
            }
        }
        // just past the bound on either side is a miss where the share governs
        let estimate = 400e-12;
        let b = acceptance_bound(estimate);
        assert!((b - 0.025 * 400e-12 / 1.025).abs() < 1e-18);
        assert!(misses(estimate - b * 1.01, estimate));
        // at the floor, the next 1 % past 1 ps misses
        assert_eq!(acceptance_bound(10e-12), CENTRE_ABS);
        assert!(misses(10e-12 + 1.01e-12, 10e-12));
        assert!(misses(10e-12 - 1.01e-12, 10e-12));
    }

    // the kit's uneven slew index, with curvature on one axis larger than on the other
    fn quadratic(a: f64, b: f64) -> Table {
        let (x, y) = (CONSTRAINT_SLEWS.to_vec(), SLEWS.to_vec());
        let values = x.iter().map(|u| y.iter().map(|v| a * u * u + b * v * v).collect()).collect();
        Table::new(x, y, values).unwrap()
    }

    #[test]
    fn the_axis_that_explains_the_miss_is_split() {
        // f = a x^2 + b y^2 on uneven axes: the centre error of each axis is
        // a h^2 / 4 exactly, which plain second differences get wrong
        for (a, b, first_wins) in [(3e8, 1e6, true), (1e6, 3e8, false)] {
            let table = quadratic(a, b);
            let (i, j) = (1, 4);
            let (first, second) = explained(&table, i, j);
            let h1 = table.index_1[i + 1] - table.index_1[i];
            let h2 = table.index_2[j + 1] - table.index_2[j];
            assert!((first - a * h1 * h1 / 4.0).abs() < 1e-6 * first.abs(), "{first:e}");
            assert!((second - b * h2 * h2 / 4.0).abs() < 1e-6 * second.abs(), "{second:e}");
            let centre = table.lookup((table.index_1[i] + table.index_1[i + 1]) / 2.0, (table.index_2[j] + table.index_2[j + 1]) / 2.0);
            let truth = a * ((table.index_1[i] + table.index_1[i + 1]) / 2.0f64).powi(2) + b * ((table.index_2[j] + table.index_2[j + 1]) / 2.0f64).powi(2);
            assert!(((centre - truth) - (first + second)).abs() < 1e-6 * (centre - truth).abs());
            let (split_1, split_2) = axes_to_split((first, second), first.abs().max(second.abs()) / 3.0);
            assert_eq!((split_1, split_2), (first_wins, !first_wins), "a={a:e} b={b:e}: {first:e} {second:e}");
        }
    }

    #[test]
    fn both_axes_split_where_one_split_is_not_enough() {
        assert_eq!(axes_to_split((4e-12, 3e-12), 2e-12), (true, true));
        assert_eq!(axes_to_split((3e-12, 4e-12), 2e-12), (true, true));
        assert_eq!(axes_to_split((4e-12, 0.5e-12), 2e-12), (true, false));
        assert_eq!(axes_to_split((0.5e-12, 4e-12), 2e-12), (false, true));
    }

    #[test]
    fn a_full_axis_stops_growing_and_the_other_goes_on() {
        let mut full: Vec<f64> = (0..MAX_POINTS).map(|k| k as f64).collect();
        assert_eq!(grow(&mut full, vec![(0.5, 3.0)]), 0);
        let mut axis = vec![0.0, 1.0, 2.0];
        assert_eq!(grow(&mut axis, vec![(1.5, 1.0), (0.5, 3.0), (0.5, 2.0)]), 2);
        assert_eq!(axis, vec![0.0, 0.5, 1.0, 1.5, 2.0]);
        // at the cap, the larger errors go first
        let mut nearly: Vec<f64> = (0..MAX_POINTS - 1).map(|k| k as f64).collect();
        assert_eq!(grow(&mut nearly, vec![(0.5, 1.0), (1.5, 3.0)]), 1);
        assert!(nearly.contains(&1.5) && !nearly.contains(&0.5));
    }

    struct Accepting;

    impl Source for Accepting {
        fn grid(&self, points: &[(f64, f64)]) -> Result<Vec<Values>> {
            limits(points, |x| 1e-10 + 1e9 * x * x)
        }

        fn centres(&self, points: &[(f64, f64)], _estimates: &[Values]) -> Result<Vec<Centre>> {
            Ok(points.iter().map(|_| Centre::Accepted).collect())
        }
    }

    #[test]
    fn accepted_centres_are_tried_once_and_never_split() {
        let refined = refine(&["limit"], &CONSTRAINT_SLEWS, &CONSTRAINT_SLEWS, true, &Accepting).unwrap();
        assert_eq!(refined.rounds, 0);
        assert_eq!((refined.centres_tried, refined.centres_accepted), (9, 9));
        assert_eq!(refined.simulated, 16);
        let (axis, _, refined) = refine_1d(&CONSTRAINT_SLEWS, true, &Accepting).unwrap();
        assert_eq!(axis.len(), 4);
        assert_eq!((refined.centres_tried, refined.centres_accepted), (3, 3));
    }
}
