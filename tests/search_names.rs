mod common;

use nejit::cells::{bench::Bench, ff, icg, latch, ConstraintSpec};
use nejit::description::{Kind, Role};
use std::collections::BTreeSet;

/// Names that the search deck keeps for itself, from its `let` lines.
fn deck_names() -> BTreeSet<String> {
    let text = std::fs::read_to_string(common::root().join("decks/search_point.sp")).expect("search deck");
    let names: BTreeSet<String> = text
        .lines()
        .filter_map(|line| line.trim().strip_prefix("let "))
        .filter_map(|rest| rest.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).next())
        .map(|name| name.replace("{{point}}", ""))
        .filter(|name| !name.is_empty())
        .collect();
    assert!(names.contains("low") && names.contains("high"), "the search deck no longer keeps its bracket in low and high: {names:?}");
    names
}

/// Vectors that a trial or reference line assigns, by `let` or by a measure.
fn assigned(lines: &[String]) -> Vec<String> {
    let mut out = Vec::new();
    for line in lines.iter().flat_map(|l| l.lines()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["let", name, ..] => out.push(name.to_string()),
            ["meas", _, name, ..] => out.push(name.to_string()),
            _ => {}
        }
    }
    out
}

fn specs(cell: &str) -> Vec<ConstraintSpec> {
    let (kit, corner, pool, _build) = common::setup("ss_125C_1v08", 1);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), cell).expect("bench");
    match bench.description.kind {
        Kind::FlipFlop => {
            let pair = bench.description.has(Role::Preset).then_some(('H', 'L'));
            ff::constraint_specs(&bench, &ff::Flop::of(&bench.description, pair).expect("flop"))
        }
        Kind::Latch => latch::constraint_specs(&bench),
        Kind::ClockGate => icg::constraint_specs(corner.vdd, bench.description.has(Role::TestEnable)),
    }
}

// a trial that names a vector of the search deck overwrites the bracket, and
// the search then never closes (SET_B removal once measured Q's trough as `low`)
#[test]
fn no_trial_assigns_a_vector_of_the_search_deck() {
    let kept = deck_names();
    let cells = std::fs::read_to_string(common::root().join("cells/all.list")).expect("cell list");
    for cell in cells.lines().map(|l| l.split('#').next().unwrap_or("").trim()).filter(|l| !l.is_empty()) {
        for spec in specs(cell) {
            for name in assigned(&spec.search.trial).into_iter().chain(assigned(&spec.search.reference)) {
                assert!(!kept.contains(&name), "{cell} {}: the trial assigns {name}, a vector of the search deck", spec.procedure());
            }
        }
    }
}
