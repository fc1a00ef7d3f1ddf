mod common;

use nejit::cells::{self, bench::Bench, constraint_values, ConstraintSpec};
use nejit::deck::num;
use nejit::liberty::{self, find_table};
use std::time::Instant;

const FIRST: &str = "ss_m40C_1v08";
const SECOND: &str = "ss_125C_1v08";
const CELLS: [(&str, &str); 3] = [("sg13g2_slgcp_1", "clk"), ("sg13g2_dlhq_1", "gate"), ("sg13g2_lgcp_1", "clk")];
const POINTS: [(f64, f64); 2] = [(0.174e-9, 0.174e-9), (0.25e-9, 0.12e-9)];
const NOTICED: f64 = 1e-12;

fn level(text: &str, vdd: f64) -> bool {
    text.trim_end_matches(')').parse::<f64>().expect("a level") > vdd / 2.0
}

#[derive(Clone, Copy, PartialEq)]
enum Start {
    Both,
    Pins,
    Pulse,
}

/// The source line of one pin, started from the moved state.
fn moved_line(line: &str, related: &str, vdd: f64, start: Start) -> String {
    let words: Vec<&str> = line.splitn(4, ' ').collect();
    let (head, node, wave) = (words[..3].join(" "), words[1], words[3]);
    let volts = |high: bool| if high { num(vdd) } else { "0".to_string() };
    let pulsed = node == related;
    if (pulsed && start == Start::Pins) || (!pulsed && start == Start::Pulse) {
        return line.to_string();
    }

    // a constant level
    let Some(points) = wave.strip_prefix("pwl(0 ") else {
        let held = level(wave, vdd);
        return format!("{head} pwl(0 {} 2n {} 2.05n {})", volts(!held), volts(!held), volts(held));
    };

    let (first, rest) = points.split_once(' ').expect("a wave with edges");
    let held = level(first, vdd);
    if pulsed {
        format!("{head} pwl(0 {0} 0.5n {0} 0.55n {1} 1.5n {1} 1.55n {0} {rest}", volts(held), volts(!held))
    } else {
        format!("{head} pwl(0 {0} 2n {0} 2.05n {1} {rest}", volts(!held), volts(held))
    }
}

/// The deck with each pin that it holds from time zero started at the
/// opposite level, reaching its own by an edge at 2 ns, and the related pin
/// first giving a pulse at 0.5 ns to 1.55 ns. After 2.1 ns it is as before.
fn moved(spec: &ConstraintSpec, related: &str, vdd: f64, start: Start) -> ConstraintSpec {
    let mut copy = spec.clone();
    copy.also.clear();
    copy.search.sources = spec.search.sources.lines().map(|line| moved_line(line, related, vdd, start)).collect::<Vec<_>>().join("\n");

    // the constrained pin's own edge after the clock edge must start after its move at 2 ns
    if spec.kind.starts_with("hold") && start != Start::Pulse {
        copy.search.ramp_after = Some((6e-9, 2.1e-9));
    }
    copy
}

/// Decks whose pins all hold their levels until the measured cycle. A deck
/// with an edge of its own before 2 ns, written as a plain time, keeps its start.
fn tried(spec: &ConstraintSpec) -> bool {
    spec.search.sources.lines().all(|line| match line.split_once("pwl(0 ") {
        Some((_, points)) => points.split(' ').nth(1).is_some_and(|time| time.starts_with('\'')),
        None => true,
    })
}

fn name(spec: &ConstraintSpec) -> String {
    format!("{} {} {} {} {}", spec.pin, spec.related, spec.kind, spec.table, spec.when.unwrap_or("-"))
}

/// Limits as characterised and from the moved start, one line per table and
/// point; the tables that moved by more than a picosecond come back.
fn compare(corner_name: &str, only: Option<&[(String, String)]>) -> Vec<(String, String)> {
    let (kit, corner, pool, _build) = common::setup(corner_name, 1);
    let mut moved_tables = Vec::new();
    for (cell, related) in CELLS {
        let bench = Bench::new(&kit, &corner, &pool, common::root(), cell).expect("bench");
        let library = liberty::read_file(&common::lib_folder().join(corner_name).join(format!("{cell}.lib"))).expect("library");
        let group = library.children("cell").next().expect("cell");
        let specs = cells::plan(&bench).expect("plan").constraints;
        for spec in specs.iter().filter(|s| tried(s)) {
            let key = (cell.to_string(), spec.procedure());
            if only.is_some_and(|keys| !keys.contains(&key)) {
                continue;
            }
            let copy = moved(spec, related, corner.vdd, Start::Both);
            println!("{cell} {}\n  {}", name(spec), copy.search.sources.replace('\n', "\n  "));

            let started = Instant::now();
            let now = constraint_values(&bench, spec, &POINTS).expect("product search");
            let after = constraint_values(&bench, &copy, &POINTS).expect("moved search");
            let pins = constraint_values(&bench, &moved(spec, related, corner.vdd, Start::Pins), &POINTS).expect("pins alone");
            let pulse = constraint_values(&bench, &moved(spec, related, corner.vdd, Start::Pulse), &POINTS).expect("pulse alone");
            let table = find_table(group, spec.pin, spec.related, Some(spec.kind), spec.when, spec.table).expect("table").table().expect("values");
            let mut largest: f64 = 0.0;
            for (k, ((slew_c, slew_r), (limit, moved_limit))) in POINTS.iter().zip(now.iter().zip(&after)).enumerate() {
                let written = table.lookup(slew_c * 1e9, slew_r * 1e9) * 1e-9;
                let bound = (0.05 * limit.abs()).max(2e-12);
                largest = largest.max((moved_limit - limit).abs());
                let point = if spec.two_axes { format!("{:.3}/{:.3}", slew_c * 1e9, slew_r * 1e9) } else { format!("{:.3}", slew_c * 1e9) };
                println!(
                    "{cell} {corner_name} {} at {point} ns: now {:.2} ps, moved {:.2} ps, {:+.2} ps, bound {:.2} ps, written {:.2} ps, pins alone {:+.2} ps, pulse alone {:+.2} ps",
                    name(spec),
                    limit * 1e12,
                    moved_limit * 1e12,
                    (moved_limit - limit) * 1e12,
                    bound * 1e12,
                    written * 1e12,
                    (pins[k] - limit) * 1e12,
                    (pulse[k] - limit) * 1e12
                );
            }
            println!("  {:.0} s", started.elapsed().as_secs_f64());
            if largest > NOTICED {
                moved_tables.push(key);
            }
        }
    }
    moved_tables
}

#[test]
#[ignore]
fn limits_from_a_moved_start() {
    let moved_tables = compare(FIRST, None);
    if !moved_tables.is_empty() {
        compare(SECOND, Some(&moved_tables));
    }
}
