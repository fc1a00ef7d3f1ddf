use crate::cells::grid::Refined;
use crate::pool::Record;
use anyhow::{bail, Result};
use std::collections::BTreeMap;
use std::fmt::Write;

pub const SETUP_HOLD: &str = "setup and hold";
pub const RECOVERY_REMOVAL: &str = "recovery and removal";
pub const PULSE: &str = "pulse width";
pub const DELAY: &str = "delay, slew and power";
pub const OTHER: &str = "pins, leakage, side states";

/// Arc kinds in the order the report lists them.
const KINDS: [&str; 5] = [SETUP_HOLD, RECOVERY_REMOVAL, PULSE, DELAY, OTHER];

pub fn arc_kind(timing_type: &str) -> Result<&'static str> {
    Ok(match timing_type {
        "setup_rising" | "hold_rising" | "setup_falling" | "hold_falling" => SETUP_HOLD,
        "recovery_rising" | "removal_rising" | "non_seq_setup_rising" | "non_seq_hold_rising" => RECOVERY_REMOVAL,
        "min_pulse_width" => PULSE,
        other => bail!("no arc kind for timing type {other}"),
    })
}

/// What refinement did to one table.
#[derive(Clone, Debug)]
pub struct TableCost {
    pub table: String,
    pub kind: &'static str,
    /// points written
    pub size: usize,
    pub grid_points: usize,
    pub centres_tried: usize,
    pub centres_accepted: usize,
}

impl TableCost {
    pub fn new(table: &str, kind: &'static str, size: usize, refined: &Refined) -> TableCost {
        TableCost {
            table: table.to_string(),
            kind,
            size,
            grid_points: refined.grid_points,
            centres_tried: refined.centres_tried,
            centres_accepted: refined.centres_accepted,
        }
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
struct Runs {
    transients: usize,
    cpu_seconds: f64,
}

/// Arc kind and role (reference, grid, centres or sweep) of a job, from the
/// label the procedures give it. An unknown label is an error.
fn classify(label: &str) -> Result<(&'static str, &'static str)> {
    let first = label.split_whitespace().next().unwrap_or("");
    if let Ok(kind) = arc_kind(first) {
        // a table that holds in one mode names it after the pin: `D when !SCE grid`
        let words: Vec<&str> = label.split_whitespace().collect();
        let role_at = if words.get(3) == Some(&"when") { 5 } else { 3 };
        let role = match words.get(role_at) {
            Some(&"reference") => "reference",
            Some(&"grid") => "grid",
            Some(&"centres") => "centres",
            _ => bail!("constraint job {label:?} names no role"),
        };
        return Ok((kind, role));
    }
    if label.contains(" side states ") || label.starts_with("pin ") || label.starts_with("leakage ") || label.starts_with("clear and preset ") {
        return Ok((OTHER, "sweep"));
    }
    let words: Vec<&str> = label.split_whitespace().collect();
    match words.as_slice() {
        [.., "block", number] if number.parse::<usize>().is_ok() => Ok((DELAY, "sweep")),
        _ => bail!("job {label:?} is of no known kind"),
    }
}

/// The cost of one cell by arc kind, from its table counts and the records of
/// the jobs the pool served for it.
pub fn cost_lines(costs: &[TableCost], records: &[Record]) -> Result<Vec<String>> {
    let mut runs: BTreeMap<(&str, &str), Runs> = BTreeMap::new();
    for record in records {
        let entry = runs.entry(classify(&record.label)?).or_default();
        entry.transients += record.transients;
        entry.cpu_seconds += record.cpu_seconds;
    }
    let mut lines = vec![format!(
        "{:<28} {:>6} {:>7} {:>6} {:>8} {:>8} {:>9} {:>10} {:>9} {:>8} {:>8}",
        "arc kind", "tables", "points", "grid", "centres", "accepted", "tr/grid", "tr/centre", "reference", "CPU s", "CPU/pt s"
    )];
    let ratio = |a: f64, b: usize| if b == 0 { "-".to_string() } else { format!("{:.2}", a / b as f64) };
    for kind in KINDS {
        let tables: Vec<&TableCost> = costs.iter().filter(|c| c.kind == kind).collect();
        let get = |role: &str| runs.get(&(kind, role)).cloned().unwrap_or_default();
        let (grid, centres, reference, sweep) = (get("grid"), get("centres"), get("reference"), get("sweep"));
        let cpu = grid.cpu_seconds + centres.cpu_seconds + reference.cpu_seconds + sweep.cpu_seconds;
        if tables.is_empty() && cpu == 0.0 && sweep.transients == 0 {
            continue;
        }
        let size: usize = tables.iter().map(|c| c.size).sum();
        let grid_points: usize = tables.iter().map(|c| c.grid_points).sum();
        let tried: usize = tables.iter().map(|c| c.centres_tried).sum();
        let accepted: usize = tables.iter().map(|c| c.centres_accepted).sum();
        let searches = kind != DELAY && kind != OTHER;
        let mut line = String::new();
        let _ = write!(line, "{:<28} {:>6} {:>7} {:>6} {:>8} {:>8} ", kind, tables.len(), size, grid_points, tried, accepted);
        if searches {
            let _ = write!(
                line,
                "{:>9} {:>10} {:>9} {:>8.0} {:>8}",
                ratio(grid.transients as f64, grid_points),
                ratio(centres.transients as f64, tried),
                reference.transients,
                cpu,
                ratio(cpu, grid_points + tried)
            );
        } else {
            let _ = write!(line, "{:>9} {:>10} {:>9} {:>8.0} {:>8}", "-", "-", "-", cpu, "-");
        }
        lines.push(line);
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn record(label: &str, transients: usize, cpu_seconds: f64) -> Record {
        Record { label: label.into(), transients, cpu_seconds, cached: false }
    }

    fn cost(table: &str, kind: &'static str, size: usize, grid_points: usize, tried: usize, accepted: usize) -> TableCost {
        TableCost { table: table.into(), kind, size, grid_points, centres_tried: tried, centres_accepted: accepted }
    }

    #[test]
    fn costs_add_up_by_arc_kind_and_role() {
        let costs = [
            cost("setup_rising rise_constraint D", SETUP_HOLD, 16, 16, 9, 9),
            cost("hold_rising rise_constraint D", SETUP_HOLD, 20, 20, 12, 10),
            cost("CLK to Q, Q_N", DELAY, 49, 49, 36, 0),
        ];
        let records = [
            record("setup_rising rise_constraint D grid sg13g2_dfrbp_1 ss_125C_1v08", 100, 60.0),
            record("hold_rising rise_constraint D grid sg13g2_dfrbp_1 ss_125C_1v08", 116, 80.0),
            record("hold_rising rise_constraint D centres sg13g2_dfrbp_1 ss_125C_1v08", 54, 30.0),
            record("setup_rising rise_constraint D reference sg13g2_dfrbp_1 ss_125C_1v08", 4, 2.0),
            record("clk-q sg13g2_dfrbp_1 ss_125C_1v08 block 0", 7, 9.0),
            record("clk-q side states sg13g2_dfrbp_1 ss_125C_1v08 block 0", 2, 1.0),
        ];
        let lines = cost_lines(&costs, &records).unwrap();
        let setup: Vec<&str> = lines[1].split_whitespace().collect();
        // 2 tables, 36 points, 36 grid, 21 centres, 19 accepted, 216/36, 54/21, 4 reference runs, 172 s, 172/57
        assert_eq!(setup[3..].to_vec(), vec!["2", "36", "36", "21", "19", "6.00", "2.57", "4", "172", "3.02"], "{}", lines[1]);
        assert!(lines[2].starts_with(DELAY) && lines[2].contains(" 9 "), "{}", lines[2]);
        assert!(lines[3].starts_with(OTHER), "{}", lines[3]);
    }

    #[test]
    fn an_unknown_job_is_an_error() {
        assert!(cost_lines(&[], &[record("setup_rising rise_constraint D sg13g2_dfrbp_1 ss_125C_1v08", 1, 1.0)]).is_err());
        assert!(cost_lines(&[], &[record("something else", 1, 1.0)]).is_err());
        assert!(cost_lines(&[], &[record("", 1, 1.0)]).is_err());
        assert!(arc_kind("combinational").is_err());
    }

    #[test]
    fn the_latch_constraints_count_as_setup_and_hold() {
        for kind in ["setup_falling", "hold_falling"] {
            assert_eq!(arc_kind(kind).unwrap(), SETUP_HOLD);
            assert_eq!(classify(&format!("{kind} fall_constraint D centres sg13g2_dlhq_1 ss_125C_1v08")).unwrap(), (SETUP_HOLD, "centres"));
        }
        assert_eq!(classify("d-q side states sg13g2_dlhq_1 ss_125C_1v08 block 0").unwrap(), (OTHER, "sweep"));
        assert_eq!(classify("gate-q sg13g2_dlhq_1 ss_125C_1v08 block 3").unwrap(), (DELAY, "sweep"));
    }
}

/// The command line of this run, as a report's first line names it.
pub fn command_line() -> String {
    let mut words: Vec<String> = std::env::args().skip(1).collect();
    words.insert(0, "nejit".to_string());
    words
        .iter()
        .map(|word| if word.contains(char::is_whitespace) { format!("'{word}'") } else { word.clone() })
        .collect::<Vec<_>>()
        .join(" ")
}

/// Prints a report and writes it to `path` where one is given.
pub fn publish(text: &str, path: Option<&std::path::Path>) -> anyhow::Result<()> {
    print!("{text}");
    write(text, path)
}

/// Writes a report to `path` where one is given, making its folder.
pub fn write(text: &str, path: Option<&std::path::Path>) -> anyhow::Result<()> {
    use anyhow::Context;
    if let Some(path) = path {
        if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
            std::fs::create_dir_all(parent)?;
        }
        std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))?;
    }
    Ok(())
}
