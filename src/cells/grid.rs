use crate::table::Table;
use anyhow::{anyhow, Result};
use std::collections::BTreeMap;

pub type Values = BTreeMap<String, f64>;

/// Kit index range: slews in s, loads in F.
pub const SLEWS: [f64; 7] = [0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, 2.5074e-9];
pub const LOADS: [f64; 7] = [0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12, 0.108e-12, 0.18e-12, 0.3e-12];
/// Every other point of the delay index, so that the strong bend of the
/// constraints below 0.2 ns is not left to refinement alone.
pub const CONSTRAINT_SLEWS: [f64; 4] = [0.0186e-9, 0.174e-9, 0.6408e-9, 2.5074e-9];

pub const ROUNDS: usize = 4;
pub const MAX_POINTS: usize = 25;
pub const CENTRE_PCT: f64 = 2.5;
pub const CENTRE_ABS: f64 = 1e-12;

#[derive(Clone, Debug)]
pub struct Refined {
    pub tables: BTreeMap<String, Table>,
    /// grid cells whose centre still misses: table, axis values, error in s
    pub misses: Vec<Miss>,
    pub simulated: usize,
    pub rounds: usize,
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
}

fn key(x1: f64, x2: f64) -> (u64, u64) {
    (x1.to_bits(), x2.to_bits())
}

pub fn misses(simulated: f64, estimated: f64) -> bool {
    let error = (estimated - simulated).abs();
    error > CENTRE_PCT / 100.0 * simulated.abs() && error > CENTRE_ABS
}

/// Simulates the grid, then the centre of every grid cell, and splits both
/// axes of each cell whose centre misses the bilinear estimate of a gated
/// table, for a bounded number of rounds.
pub fn refine<F>(gated: &[&str], slews: &[f64], loads: &[f64], refine: bool, mut evaluate: F) -> Result<Refined>
where
    F: FnMut(&[(f64, f64)]) -> Result<Vec<Values>>,
{
    let mut axis_1 = slews.to_vec();
    let mut axis_2 = loads.to_vec();
    let mut memo: BTreeMap<(u64, u64), Values> = BTreeMap::new();
    let mut simulated = 0;
    let mut rounds = 0;

    let mut fill = |points: Vec<(f64, f64)>, memo: &mut BTreeMap<(u64, u64), Values>, count: &mut usize| -> Result<()> {
        let missing: Vec<(f64, f64)> = points.into_iter().filter(|p| !memo.contains_key(&key(p.0, p.1))).collect();
        if missing.is_empty() {
            return Ok(());
        }
        let values = evaluate(&missing)?;
        if values.len() != missing.len() {
            return Err(anyhow!("evaluation returned {} of {} points", values.len(), missing.len()));
        }
        *count += missing.len();
        for (point, value) in missing.into_iter().zip(values) {
            memo.insert(key(point.0, point.1), value);
        }
        Ok(())
    };

    loop {
        let grid: Vec<(f64, f64)> = axis_1.iter().flat_map(|a| axis_2.iter().map(move |b| (*a, *b))).collect();
        fill(grid, &mut memo, &mut simulated)?;
        let tables = build(&axis_1, &axis_2, &memo)?;

        let mut centres = Vec::new();
        for i in 0..axis_1.len() - 1 {
            for j in 0..axis_2.len() - 1 {
                centres.push((i, j, (axis_1[i] + axis_1[i + 1]) / 2.0, (axis_2[j] + axis_2[j + 1]) / 2.0));
            }
        }
        if !refine {
            return Ok(Refined { tables, misses: vec![], simulated, rounds });
        }
        fill(centres.iter().map(|c| (c.2, c.3)).collect(), &mut memo, &mut simulated)?;

        let mut missed = Vec::new();
        let mut split_1 = Vec::new();
        let mut split_2 = Vec::new();
        for (_, _, x1, x2) in &centres {
            let values = &memo[&key(*x1, *x2)];
            for name in gated {
                let table = tables.get(*name).ok_or_else(|| anyhow!("gated table {name} was not measured"))?;
                let sim = *values.get(*name).ok_or_else(|| anyhow!("{name} missing at a centre"))?;
                let est = table.lookup(*x1, *x2);
                if misses(sim, est) {
                    missed.push(Miss { table: name.to_string(), x1: *x1, x2: *x2, simulated: sim, estimated: est });
                    split_1.push(*x1);
                    split_2.push(*x2);
                }
            }
        }
        if missed.is_empty() {
            return Ok(Refined { tables, misses: vec![], simulated, rounds });
        }
        let mut next_1 = axis_1.clone();
        let mut next_2 = axis_2.clone();
        next_1.extend(split_1);
        next_2.extend(split_2);
        for axis in [&mut next_1, &mut next_2] {
            axis.sort_by(|a, b| a.partial_cmp(b).unwrap());
            axis.dedup();
        }
        if rounds == ROUNDS || next_1.len() > MAX_POINTS || next_2.len() > MAX_POINTS {
            return Ok(Refined { tables, misses: missed, simulated, rounds });
        }
        axis_1 = next_1;
        axis_2 = next_2;
        rounds += 1;
    }
}

/// One-axis form of `refine`: the midpoint of every interval is simulated and
/// an interval whose midpoint misses the linear estimate is split.
pub fn refine_1d<F>(index: &[f64], refine: bool, mut evaluate: F) -> Result<(Vec<f64>, Vec<f64>, Vec<Miss>, usize)>
where
    F: FnMut(&[f64]) -> Result<Vec<f64>>,
{
    let mut axis = index.to_vec();
    let mut memo: BTreeMap<u64, f64> = BTreeMap::new();
    let mut simulated = 0;
    let mut rounds = 0;
    loop {
        let mut wanted: Vec<f64> = axis.clone();
        if refine {
            wanted.extend(axis.windows(2).map(|w| (w[0] + w[1]) / 2.0));
        }
        let missing: Vec<f64> = wanted.into_iter().filter(|x| !memo.contains_key(&x.to_bits())).collect();
        if !missing.is_empty() {
            let values = evaluate(&missing)?;
            if values.len() != missing.len() {
                return Err(anyhow!("evaluation returned {} of {} points", values.len(), missing.len()));
            }
            simulated += missing.len();
            for (x, value) in missing.into_iter().zip(values) {
                memo.insert(x.to_bits(), value);
            }
        }
        let values: Vec<f64> = axis.iter().map(|x| memo[&x.to_bits()]).collect();
        if !refine {
            return Ok((axis, values, vec![], simulated));
        }
        let mut missed = Vec::new();
        for (i, pair) in axis.windows(2).enumerate() {
            let centre = (pair[0] + pair[1]) / 2.0;
            let sim = memo[&centre.to_bits()];
            let est = (values[i] + values[i + 1]) / 2.0;
            if misses(sim, est) {
                missed.push(Miss { table: String::new(), x1: centre, x2: 0.0, simulated: sim, estimated: est });
            }
        }
        if missed.is_empty() {
            return Ok((axis, values, vec![], simulated));
        }
        let mut next = axis.clone();
        next.extend(missed.iter().map(|m| m.x1));
        next.sort_by(|a, b| a.total_cmp(b));
        next.dedup();
        if rounds == ROUNDS || next.len() > MAX_POINTS {
            return Ok((axis, values, missed, simulated));
        }
        axis = next;
        rounds += 1;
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

    fn plane(points: &[(f64, f64)]) -> Result<Vec<Values>> {
        Ok(points
            .iter()
            .map(|(s, c)| Values::from([("d".to_string(), 1e-10 + 0.3 * s + 2000.0 * c)]))
            .collect())
    }

    #[test]
    fn a_plane_needs_no_refinement() {
        let refined = refine(&["d"], &SLEWS, &LOADS, true, plane).unwrap();
        assert_eq!(refined.rounds, 0);
        assert!(refined.misses.is_empty());
        assert_eq!(refined.tables["d"].index_1.len(), 7);
    }

    #[test]
    fn a_bend_splits_the_cells_around_it() {
        let bent = |points: &[(f64, f64)]| -> Result<Vec<Values>> {
            Ok(points
                .iter()
                .map(|(s, c)| Values::from([("d".to_string(), 1e-10 + 0.5 * (s - 0.3e-9).abs() + 1000.0 * c)]))
                .collect())
        };
        let refined = refine(&["d"], &SLEWS, &LOADS, true, bent).unwrap();
        assert!(refined.rounds >= 1);
        assert!(refined.tables["d"].index_1.len() > 7);
        assert!(refined.tables["d"].index_1.len() <= MAX_POINTS);
    }

    #[test]
    fn a_curve_splits_and_a_line_does_not() {
        let (axis, values, missed, _) = refine_1d(&CONSTRAINT_SLEWS, true, |xs| Ok(xs.iter().map(|x| 1e-10 + 0.3 * x + 2e8 * x * x).collect())).unwrap();
        assert!(missed.is_empty());
        assert!(axis.len() > 4 && axis.len() < 12, "{axis:?}");
        assert_eq!(axis.len(), values.len());
        let (axis, _, _, count) = refine_1d(&CONSTRAINT_SLEWS, true, |xs| Ok(xs.iter().map(|x| 1e-10 + 0.5 * x).collect())).unwrap();
        assert_eq!(axis.len(), 4);
        assert_eq!(count, 7);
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
}
