use crate::cells::bench::SearchFailure;
use crate::cells::grid::Miss;
use crate::checks::unseen::{within, BOUND_ABS, BOUND_PCT};
use anyhow::{Context, Result};
use std::path::Path;

/// How far a centre lies past the unseen-point bound, as a multiple of it.
fn excess(miss: &Miss) -> f64 {
    (miss.estimated - miss.simulated).abs() / (BOUND_PCT / 100.0 * miss.simulated.abs()).max(BOUND_ABS)
}

/// Why a cell is left out of the written library, or none: a centre past
/// 5 % or 2 ps, or a search that failed its point.
pub fn leave_out(misses: &[Miss], failures: &[SearchFailure]) -> Option<String> {
    let mut parts = Vec::new();

    // centres past the gate, the one furthest past it named
    let past: Vec<&Miss> = misses.iter().filter(|miss| !within(miss.estimated, miss.simulated)).collect();
    if let Some(worst) = past.iter().copied().max_by(|a, b| excess(a).total_cmp(&excess(b))) {
        parts.push(format!(
            "{} {} past 5 % or 2 ps, worst {:+.2} % ({:+.2} ps) at {} of {}",
            past.len(),
            if past.len() == 1 { "centre" } else { "centres" },
            worst.error_pct(),
            (worst.estimated - worst.simulated) * 1e12,
            worst.at(),
            worst.table
        ));
    }

    // failed searches
    for failure in failures {
        parts.push(format!("search of {} at {} {}", failure.label, failure.at(), failure.reason()));
    }
    (!parts.is_empty()).then(|| format!("left out: {}", parts.join("; ")))
}

/// Writes the cell's library, or removes it when a gate failed, and renews or
/// removes the cell's row on the pending list. Returns why it was left out.
pub fn settle(
    cell: &str,
    corner: &str,
    folder: &Path,
    pending: Option<&Path>,
    misses: &[Miss],
    failures: &[SearchFailure],
    write: impl FnOnce() -> Result<String>,
) -> Result<Option<String>> {
    let path = folder.join(format!("{cell}.lib"));
    let reason = leave_out(misses, failures);
    match &reason {
        Some(_) => match std::fs::remove_file(&path) {
            Ok(()) => {}
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
            Err(error) => return Err(error).with_context(|| format!("cannot remove {}", path.display())),
        },
        None => std::fs::write(&path, write()?).with_context(|| format!("cannot write {}", path.display()))?,
    }
    if let Some(list) = pending {
        crate::pending::update(list, &crate::pending::cell_key(cell, corner), reason.as_deref())?;
    }
    Ok(reason)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::bench::Gate;

    fn miss(table: &str, simulated: f64, estimated: f64) -> Miss {
        Miss { table: table.into(), x1: 0.0186e-9, x2: 0.174e-9, simulated, estimated }
    }

    #[test]
    fn a_centre_just_past_either_bound_leaves_the_cell_out() {
        let table = "setup_rising rise_constraint D";
        // 5 % of 100 ps
        assert!(leave_out(&[miss(table, 100e-12, 105.01e-12)], &[]).is_some());
        assert_eq!(leave_out(&[miss(table, 100e-12, 104.99e-12)], &[]), None);
        assert!(leave_out(&[miss(table, 100e-12, 94.99e-12)], &[]).is_some());
        // 2 ps on 10 ps
        assert!(leave_out(&[miss(table, 10e-12, 12.01e-12)], &[]).is_some());
        assert_eq!(leave_out(&[miss(table, 10e-12, 11.99e-12)], &[]), None);
        assert!(leave_out(&[miss(table, -10e-12, -12.01e-12)], &[]).is_some());
    }

    #[test]
    fn the_centre_furthest_past_its_bound_is_named_in_either_order() {
        // 7.21 ps on 100 ps is 1.44 times its bound, 3 ps on 10 ps is 1.5 times
        let first = miss("setup_rising rise_constraint D", 100e-12, 107.21e-12);
        let second = miss("hold_rising fall_constraint D", 10e-12, 7e-12);
        for list in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
            let reason = leave_out(&list, &[]).unwrap();
            assert_eq!(reason, "left out: 2 centres past 5 % or 2 ps, worst -30.00 % (-3.00 ps) at 0.0186 ns, 0.1740 ns of hold_rising fall_constraint D");
        }
        let reason = leave_out(&[first, miss("cell_rise", 100e-12, 101e-12)], &[]).unwrap();
        assert_eq!(reason, "left out: 1 centre past 5 % or 2 ps, worst +7.21 % (+7.21 ps) at 0.0186 ns, 0.1740 ns of setup_rising rise_constraint D");
    }

    #[test]
    fn a_garbled_centre_leaves_the_cell_out() {
        assert!(leave_out(&[miss("cell_rise", f64::NAN, 100e-12)], &[]).is_some());
        assert!(leave_out(&[miss("cell_rise", 100e-12, f64::INFINITY)], &[]).is_some());
    }

    #[test]
    fn a_failed_search_leaves_the_cell_out() {
        let failure = SearchFailure {
            label: "hold_rising rise_constraint D".into(),
            params: vec![("slew_c".into(), 0.0186e-9), ("slew_r".into(), 0.174e-9)],
            gate: Gate::Unclosed { width: 0.2503e-12, trials: 19 },
        };
        assert_eq!(
            leave_out(&[], &[failure]).unwrap(),
            "left out: search of hold_rising rise_constraint D at slew_c 0.0186 ns, slew_r 0.1740 ns closed only to 0.2503 ps in 19 trials, wider than 0.25 ps"
        );
    }
}
