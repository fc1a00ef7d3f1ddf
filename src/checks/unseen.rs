use super::Kind;
use crate::cells::bench::Bench;
use crate::cells::{self, constraint_values, grid::Values, ConstraintSpec};
use crate::corner::Corner;
use crate::kit::{read_cell_list, Kit};
use crate::liberty::{self, find_table, Group};
use crate::pool::{Pool, PoolConfig};
use crate::table::Table;
use anyhow::{anyhow, bail, Context, Result};
use rand::{Rng, SeedableRng};
use rand_chacha::ChaCha8Rng;
use std::fmt::Write;
use std::path::Path;
use std::time::Duration;

pub const BOUND_PCT: f64 = 5.0;
pub const BOUND_ABS: f64 = 2e-12;

#[derive(Clone, Debug)]
pub struct Row {
    pub cell: String,
    pub class: &'static str,
    pub table: String,
    pub x1: f64,
    pub x2: f64,
    pub table_value: f64,
    pub simulated: f64,
}

impl Row {
    pub fn error(&self) -> f64 {
        self.table_value - self.simulated
    }

    pub fn error_pct(&self) -> f64 {
        100.0 * self.error() / self.simulated.abs()
    }

    pub fn passes(&self) -> bool {
        within(self.table_value, self.simulated)
    }
}

/// 5 % of the simulated value or 2 ps, whichever is larger.
pub fn within(table: f64, simulated: f64) -> bool {
    let error = (table - simulated).abs();
    error <= (BOUND_PCT / 100.0 * simulated.abs()).max(BOUND_ABS)
}

/// Points off the grid in both axes: one in the last interval of each axis,
/// the others in intervals drawn from a generator seeded by the table's name.
pub fn points(name: &str, index_1: &[f64], index_2: Option<&[f64]>, count: usize) -> Vec<(f64, f64)> {
    let seed = name.bytes().fold(0xcbf2_9ce4_8422_2325u64, |h, b| (h ^ b as u64).wrapping_mul(0x100_0000_01b3));
    let mut rng = ChaCha8Rng::seed_from_u64(seed);
    let pick = |index: &[f64], last: bool, rng: &mut ChaCha8Rng| {
        let interval = if last { index.len() - 2 } else { rng.gen_range(0..index.len() - 1) };
        let fraction = rng.gen_range(0.2..0.8);
        index[interval] + fraction * (index[interval + 1] - index[interval])
    };
    (0..count)
        .map(|k| {
            let x1 = pick(index_1, k == 0, &mut rng);
            let x2 = index_2.map(|i| pick(i, k == 0, &mut rng)).unwrap_or(0.0);
            (x1, x2)
        })
        .collect()
}

/// Liberty units back to seconds and farads.
fn si(table: Table, two_axes_load: bool) -> Result<Table> {
    let index_2 = if two_axes_load { table.index_2.iter().map(|v| v * 1e-12).collect() } else { table.index_2.iter().map(|v| v * 1e-9).collect() };
    Table::new(
        table.index_1.iter().map(|v| v * 1e-9).collect(),
        index_2,
        table.values.iter().map(|row| row.iter().map(|v| v * 1e-9).collect()).collect(),
    )
}

pub fn check_cell(bench: &Bench, library: &Group, per_table: usize) -> Result<Vec<Row>> {
    let cell = library
        .children("cell")
        .find(|c| c.args.first() == Some(&bench.cell))
        .ok_or_else(|| anyhow!("{} is not in its Liberty file", bench.cell))?;
    let plan = cells::plan(bench)?;
    let mut rows = Vec::new();

    let delay_rows = std::thread::scope(|scope| {
        let handles: Vec<_> = plan
            .delays
            .iter()
            .map(|source| {
                scope.spawn(move || -> Result<Vec<Row>> {
                    let mut tables = Vec::new();
                    for group in &source.groups {
                        for (liberty_name, measure) in &group.tables {
                            let table = si(find_table(cell, group.pin, group.related, group.timing_type, group.when.as_deref(), liberty_name)?.table()?, true)?;
                            let class = if liberty_name.ends_with("transition") { "slew" } else { "delay" };
                            tables.push((format!("{} {} {}", group.pin, group.related, liberty_name), *measure, class, table));
                        }
                    }
                    let first = &tables.first().ok_or_else(|| anyhow!("{} has no tables", source.label))?.3;
                    let chosen = points(&format!("{} {}", bench.cell, source.label), &first.index_1, Some(&first.index_2), per_table);
                    let values: Vec<Values> = (source.evaluate)(&chosen)?;
                    let mut out = Vec::new();
                    for (name, measure, class, table) in &tables {
                        for ((x1, x2), value) in chosen.iter().zip(&values) {
                            let simulated = *value.get(*measure).ok_or_else(|| anyhow!("{measure} was not measured"))?;
                            out.push(Row { cell: bench.cell.clone(), class, table: name.clone(), x1: *x1, x2: *x2, table_value: table.lookup(*x1, *x2), simulated });
                        }
                    }
                    Ok(out)
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err(anyhow!("unseen thread panicked")))).collect::<Vec<_>>()
    });
    for result in delay_rows {
        rows.extend(result?);
    }

    let constraint_rows = std::thread::scope(|scope| {
        let handles: Vec<_> = plan
            .constraints
            .iter()
            .map(|spec: &ConstraintSpec| {
                scope.spawn(move || -> Result<Vec<Row>> {
                    let table = si(find_table(cell, spec.pin, spec.related, Some(spec.kind), spec.when, spec.table)?.table()?, false)?;
                    let mut name = format!("{} {} {} {}", spec.pin, spec.related, spec.kind, spec.table);
                    if let Some(when) = spec.when {
                        name = format!("{name} when {}", when.replace(' ', ""));
                    }
                    let second = spec.two_axes.then_some(table.index_2.as_slice());
                    let chosen = points(&format!("{} {name}", bench.cell), &table.index_1, second, per_table);
                    let limits = constraint_values(bench, spec, &chosen)?;
                    let class = crate::report::arc_kind(spec.kind)?;
                    Ok(chosen
                        .iter()
                        .zip(limits)
                        .map(|((x1, x2), simulated)| {
                            let lookup_x2 = if spec.two_axes { *x2 } else { 0.0 };
                            Row { cell: bench.cell.clone(), class, table: name.clone(), x1: *x1, x2: *x2, table_value: table.lookup(*x1, lookup_x2), simulated }
                        })
                        .collect())
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err(anyhow!("unseen thread panicked")))).collect::<Vec<_>>()
    });
    for result in constraint_rows {
        rows.extend(result?);
    }
    Ok(rows)
}

pub fn report(rows: &[Row], command: &str, corner: &Corner, checked: &[(String, String)]) -> (String, bool) {
    let mut text = super::header(command, corner, checked);
    let _ = writeln!(text, "# bound {BOUND_PCT} % or {} ps, whichever is larger", BOUND_ABS * 1e12);
    let _ = writeln!(text, "{:<16} {:<22} {:<40} {:>9} {:>9} {:>10} {:>10} {:>8}  verdict", "cell", "class", "table", "x1 ns", "x2", "table ns", "ngspice ns", "error %");
    let mut pass = true;
    for row in rows {
        let x2 = if row.class == "delay" || row.class == "slew" { format!("{:.4} pF", row.x2 * 1e12) } else { format!("{:.4} ns", row.x2 * 1e9) };
        let verdict = if row.passes() { "pass" } else { "FAIL" };
        pass &= row.passes();
        let _ = writeln!(
            text,
            "{:<16} {:<22} {:<40} {:>9.4} {:>9} {:>10.4} {:>10.4} {:>+8.2}  {verdict}",
            row.cell,
            row.class,
            row.table,
            row.x1 * 1e9,
            x2,
            row.table_value * 1e9,
            row.simulated * 1e9,
            row.error_pct()
        );
    }
    let _ = writeln!(text, "\nworst by class (largest share of the bound):");
    for class in ["delay", "slew", "setup and hold", "recovery and removal", "pulse width"] {
        let worst = rows
            .iter()
            .filter(|r| r.class == class)
            .max_by(|a, b| share(a).total_cmp(&share(b)));
        if let Some(row) = worst {
            let _ = writeln!(
                text,
                "  {class:<22} {:+.2} % ({:+.2} ps) at {} {}, {:.0} % of the bound",
                row.error_pct(),
                row.error() * 1e12,
                row.cell,
                row.table,
                100.0 * share(row)
            );
        }
    }
    let (verdict, whole) = super::verdict(Kind::Unseen, rows.len(), rows.iter().filter(|r| r.passes()).count());
    text += "\n";
    text += &verdict;
    (text, pass && whole)
}

/// Error as a share of the allowed error at that point.
fn share(row: &Row) -> f64 {
    row.error().abs() / (BOUND_PCT / 100.0 * row.simulated.abs()).max(BOUND_ABS)
}

pub fn run(kit: &Kit, corner_file: &Path, cell_list: &Path, lib: &Path, report_path: Option<&Path>, build: &Path, jobs: Option<usize>, per_table: usize) -> Result<()> {
    let corner = Corner::load(corner_file, kit)?;
    let cells = read_cell_list(cell_list, &crate::description::known(Path::new("."))?, &kit.subcircuits()?)?;
    let mut checked = Vec::new();
    let files = super::read_cells(&lib.join(&corner.name), &cells, &corner, &mut checked)?;
    let workers = crate::pool::workers(jobs)?;
    let pool = Pool::new(PoolConfig::new(build, workers, Duration::from_secs(1800)))?;
    let mut rows = Vec::new();
    for (cell, path, text) in &files {
        let library = liberty::read(text).with_context(|| format!("reading {}", path.display()))?;
        let bench = Bench::new(kit, &corner, &pool, Path::new("."), cell)?;
        rows.extend(check_cell(&bench, &library, per_table).with_context(|| format!("unseen points of {cell}"))?);
    }
    let (text, pass) = report(&rows, &crate::report::command_line(), &corner, &checked);
    crate::report::publish(&text, report_path)?;
    if !pass {
        bail!("an unseen point misses the bound");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_bound_is_five_percent_or_two_picoseconds() {
        assert!(within(104.9e-12, 100e-12));
        assert!(!within(105.1e-12, 100e-12));
        assert!(within(95.1e-12, 100e-12));
        assert!(!within(94.9e-12, 100e-12));
        assert!(within(11.9e-12, 10e-12));
        assert!(!within(12.1e-12, 10e-12));
        assert!(!within(7.9e-12, 10e-12));
        assert!(within(-1.0e-12, 0.9e-12));
    }

    #[test]
    fn points_lie_off_the_grid_and_one_in_the_last_interval() {
        let index_1 = [0.1, 0.2, 0.5, 1.0];
        let index_2 = [1.0, 2.0, 4.0];
        let chosen = points("cell table", &index_1, Some(&index_2), 4);
        assert_eq!(chosen, points("cell table", &index_1, Some(&index_2), 4));
        assert!(chosen[0].0 > 0.5 && chosen[0].0 < 1.0);
        assert!(chosen[0].1 > 2.0 && chosen[0].1 < 4.0);
        for (x1, x2) in chosen {
            assert!(!index_1.contains(&x1) && !index_2.contains(&x2));
        }
        assert_ne!(points("other", &index_1, Some(&index_2), 4), points("cell table", &index_1, Some(&index_2), 4));
    }

    #[test]
    fn the_worst_row_is_picked_in_either_order() {
        let corner = Corner::parse("name = \"c\"\nmos = \"mos_ss\"\ntemperature = 125\nsupply_fraction = 0.9\nready = true\n", 1.2).unwrap();
        let row = |table: &str, value: f64| Row { cell: "x".into(), class: "delay", table: table.into(), x1: 1e-10, x2: 1e-14, table_value: value, simulated: 100e-12 };
        for rows in [vec![row("small", 101e-12), row("large", 104e-12)], vec![row("large", 104e-12), row("small", 101e-12)]] {
            let (text, pass) = report(&rows, "test", &corner, &[]);
            assert!(pass);
            assert!(text.contains("+4.00 % (+4.00 ps) at x large"), "{text}");
            assert!(text.ends_with("\nunseen: 2 figures, 2 within the bound: PASS\n"), "{text}");
        }
        let (text, pass) = report(&[row("over", 106e-12)], "test", &corner, &[]);
        assert!(!pass && text.ends_with("unseen: 1 figures, 0 within the bound: FAIL\n"), "{text}");
        let (text, pass) = report(&[], "test", &corner, &[]);
        assert!(!pass && text.ends_with("unseen: 0 figures, 0 within the bound: FAIL\n"), "{text}");
    }
}
