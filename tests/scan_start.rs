mod common;

use common::{misses, own_start};
use nejit::cells::bench::{Bench, RESOLUTION};
use nejit::cells::{self, constraint_values};
use nejit::deck::num;

// Tables of sg13g2_sdfbbp_1 at ss_m40C_1v08 searched from starts of their
// own, in which a data pin has moved before the measured cycle, as in a scan
// chain. Held from time zero, the multiplexer and a node behind it start at
// their DC operating point, which a moved pin never returns them to.

const CELL: &str = "sg13g2_sdfbbp_1";
const CORNER: &str = "ss_m40C_1v08";

/// The misses of one table (pin, timing type, table) at `corner_name`,
/// searched from the sources that `sources` writes for the supply `v`, with
/// the constrained ramp after `earliest` where a hold pin moved before.
fn misses_from(corner_name: &str, table: (&str, &str, &str), when: Option<&str>, earliest: Option<f64>, sources: impl Fn(&str) -> Vec<String>) -> Vec<String> {
    let (kit, corner, pool, _build) = common::setup(corner_name, 2);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), CELL).expect("bench");
    let mut spec = own_start(&bench, table.0, table.1, table.2, &sources(&num(corner.vdd)), earliest.unwrap_or(0.0));
    if earliest.is_none() {
        spec.search.ramp_after = None;
    }
    assert_eq!(spec.when, when);
    misses(&bench, corner_name, &spec)
}

// a clock edge at 0.3 ns loads Q low with SCD low, and SCD rises 4.6 ns
// before the measured edge
#[test]
fn the_scd_hold_holds_after_scd_has_moved() {
    let misses = misses_from(CORNER, ("SCD", "hold_rising", "fall_constraint"), Some("SCE"), Some(1.5e-9), |v| {
        vec![
            format!("vclk clk 0 pwl(0 0 0.3n 0 0.35n {v} 1.3n {v} 1.35n 0 '6n-slew_r/1.2' 0 '6n+slew_r/1.2' {v})"),
            "vd d 0 0".to_string(),
            format!("vreset_b reset_b 0 {v}"),
            format!("vscd scd 0 pwl(0 0 1.4n 0 1.45n {v} '6n+offset-slew_c/1.2' {v} '6n+offset+slew_c/1.2' 0)"),
            format!("vsce sce 0 {v}"),
            format!("vset_b set_b 0 {v}"),
        ]
    });
    assert!(misses.is_empty(), "the written hold is optimistic after SCD has moved: {misses:#?}");
}

// SET_B low from the start holds Q set, D falls at 1 ns, and SET_B is
// released after the clock edge that would load the 0
#[test]
fn the_set_b_removal_holds_after_d_has_moved() {
    let misses = misses_from(CORNER, ("SET_B", "removal_rising", "rise_constraint"), None, Some(1.1e-9), |v| {
        vec![
            format!("vclk clk 0 pwl(0 0 '6n-slew_r/1.2' 0 '6n+slew_r/1.2' {v})"),
            format!("vd d 0 pwl(0 {v} 1n {v} 1.05n 0)"),
            format!("vreset_b reset_b 0 {v}"),
            "vscd scd 0 0".to_string(),
            "vsce sce 0 0".to_string(),
            format!("vset_b set_b 0 pwl(0 0 '6n+offset-slew_c/1.2' 0 '6n+offset+slew_c/1.2' {v})"),
        ]
    });
    assert!(misses.is_empty(), "the written removal is optimistic after D has moved: {misses:#?}");
}

// The scan sequence: a clock edge at 0.3 ns loads Q high through SCD with
// SCE high, SCE falls at 1.4 ns for the capture cycle, D stays low and SCD
// high, the measured edge loads Q low through D and SCE rises after it.
fn sce_hold_after_scan_shift(corner_name: &str) -> Vec<String> {
    misses_from(corner_name, ("SCE", "hold_rising", "rise_constraint"), Some("(!D * SCD)"), Some(1.5e-9), |v| {
        vec![
            format!("vclk clk 0 pwl(0 0 0.3n 0 0.35n {v} 1.3n {v} 1.35n 0 '6n-slew_r/1.2' 0 '6n+slew_r/1.2' {v})"),
            "vd d 0 0".to_string(),
            format!("vreset_b reset_b 0 {v}"),
            format!("vscd scd 0 {v}"),
            format!("vsce sce 0 pwl(0 {v} 1.4n {v} 1.45n 0 '6n+offset-slew_c/1.2' 0 '6n+offset+slew_c/1.2' {v})"),
            format!("vset_b set_b 0 {v}"),
        ]
    })
}

#[test]
fn the_sce_hold_holds_after_a_scan_shift() {
    let misses = sce_hold_after_scan_shift(CORNER);
    assert!(misses.is_empty(), "the written hold of SCE is optimistic after a scan shift: {misses:#?}");
}

#[test]
fn the_sce_hold_holds_after_a_scan_shift_at_125c() {
    let misses = sce_hold_after_scan_shift("ss_125C_1v08");
    assert!(misses.is_empty(), "the written hold of SCE is optimistic after a scan shift: {misses:#?}");
}

// SET_B low from time zero holds Q set while D, SCD and SCE stand still low,
// as after a long preset, and SET_B rises before the clock edge that loads 0;
// no earlier edge of SET_B bounds the search
#[test]
fn the_set_b_recovery_holds_after_a_long_preset() {
    let misses = misses_from(CORNER, ("SET_B", "recovery_rising", "rise_constraint"), None, None, |v| {
        vec![
            format!("vclk clk 0 pwl(0 0 '6n-slew_r/1.2' 0 '6n+slew_r/1.2' {v})"),
            "vd d 0 0".to_string(),
            format!("vreset_b reset_b 0 {v}"),
            "vscd scd 0 0".to_string(),
            "vsce sce 0 0".to_string(),
            format!("vset_b set_b 0 pwl(0 0 '6n-offset-slew_c/1.2' 0 '6n-offset+slew_c/1.2' {v})"),
        ]
    });
    assert!(misses.is_empty(), "the written recovery of SET_B is optimistic after a long preset: {misses:#?}");
}

// The characteriser's search of a table with two starts, at one point,
// against the two starts searched alone: it must give the greater limit. At
// this point the held start demands more, so its search is the one that
// goes on past the moved start's limit.
#[test]
fn the_sce_hold_takes_the_greater_limit_of_its_two_starts() {
    let (kit, corner, pool, _build) = common::setup("ss_125C_1v08", 2);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), CELL).expect("bench");
    let spec = cells::plan(&bench)
        .expect("plan")
        .constraints
        .into_iter()
        .find(|s| s.pin == "SCE" && s.kind == "hold_rising" && s.table == "rise_constraint" && s.when == Some("(!D * SCD)"))
        .expect("the table");
    assert_eq!(spec.also.len(), 1);
    let point = [(0.25e-9, 0.12e-9)];
    let both = constraint_values(&bench, &spec, &point).expect("search")[0];
    let alone = |search: &nejit::cells::bench::Search| {
        let mut one = spec.clone();
        one.search = search.clone();
        one.also.clear();
        constraint_values(&bench, &one, &point).expect("search")[0]
    };
    let (moved, held) = (alone(&spec.search), alone(&spec.also[0]));
    println!("at 0.25 / 0.12 ns: {:.2} ps from both starts, {:.2} ps moved, {:.2} ps held", both * 1e12, moved * 1e12, held * 1e12);
    assert!(held > moved + 5e-12, "the held start no longer demands more here");
    assert!((both - moved.max(held)).abs() <= 2.0 * RESOLUTION, "{both:e} against {moved:e} and {held:e}");
}
