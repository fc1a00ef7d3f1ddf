mod common;

use nejit::cells::{self, bench::Bench, constraint_values, ConstraintSpec};
use nejit::checks::unseen::within;
use nejit::deck::num;
use nejit::liberty::{self, find_table};

// Tables of sg13g2_sdfbbp_1 at ss_m40C_1v08 searched from starts of their
// own, in which a data pin has moved before the measured cycle, as in a scan
// chain. Held from time zero, the multiplexer and a node behind it start at
// their DC operating point, which a moved pin never returns them to.

const CELL: &str = "sg13g2_sdfbbp_1";
const CORNER: &str = "ss_m40C_1v08";

/// The product's spec of a table, its sources replaced by `sources`.
fn own_start(bench: &Bench, pin: &str, kind: &str, table: &str, sources: &[String], earliest: f64) -> ConstraintSpec {
    let mut spec = cells::plan(bench)
        .expect("plan")
        .constraints
        .into_iter()
        .find(|s| s.pin == pin && s.kind == kind && s.table == table)
        .unwrap_or_else(|| panic!("{pin} {kind} {table}"));
    spec.search.sources = sources.join("\n");
    spec.search.ramp_after = Some((6e-9, earliest));
    spec
}

/// Searches off the grid in both axes and at a grid point, against the written table.
fn misses(bench: &Bench, spec: &ConstraintSpec) -> Vec<String> {
    let library = liberty::read_file(&common::lib_folder().join(CORNER).join(format!("{CELL}.lib"))).expect("library");
    let cell = library.children("cell").next().expect("cell");
    let table = find_table(cell, spec.pin, spec.related, Some(spec.kind), spec.when, spec.table).expect("table").table().expect("values");
    let points = [(0.25e-9, 0.12e-9), (0.174e-9, 0.174e-9)];
    let limits = constraint_values(bench, spec, &points).expect("search");
    let mut misses = Vec::new();
    for ((slew_c, slew_r), limit) in points.iter().zip(limits) {
        let written = table.lookup(slew_c * 1e9, slew_r * 1e9) * 1e-9;
        let line = format!(
            "{} {} {} at {:.4} / {:.4} ns: {:.2} ps from the moved start, {:.2} ps written, {:+.2} ps, bound {:.2} ps",
            spec.pin,
            spec.kind,
            spec.table,
            slew_c * 1e9,
            slew_r * 1e9,
            limit * 1e12,
            written * 1e12,
            (written - limit) * 1e12,
            (0.05 * limit.abs()).max(2e-12) * 1e12
        );
        println!("{line}");
        if !within(written, limit) {
            misses.push(line);
        }
    }
    misses
}

// a clock edge at 0.3 ns loads Q low with SCD low, and SCD rises 4.6 ns
// before the measured edge
#[test]
fn the_scd_hold_holds_after_scd_has_moved() {
    let (kit, corner, pool, _build) = common::setup(CORNER, 2);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), CELL).expect("bench");
    let v = num(corner.vdd);
    let sources = [
        format!("vclk clk 0 pwl(0 0 0.3n 0 0.35n {v} 1.3n {v} 1.35n 0 '6n-slew_r/1.2' 0 '6n+slew_r/1.2' {v})"),
        "vd d 0 0".to_string(),
        format!("vreset_b reset_b 0 {v}"),
        format!("vscd scd 0 pwl(0 0 1.4n 0 1.45n {v} '6n+offset-slew_c/1.2' {v} '6n+offset+slew_c/1.2' 0)"),
        format!("vsce sce 0 {v}"),
        format!("vset_b set_b 0 {v}"),
    ];
    let spec = own_start(&bench, "SCD", "hold_rising", "fall_constraint", &sources, 1.5e-9);
    assert_eq!(spec.when, Some("SCE"));
    let misses = misses(&bench, &spec);
    assert!(misses.is_empty(), "the written hold is optimistic after SCD has moved: {misses:#?}");
}

// SET_B low from the start holds Q set, D falls at 1 ns, and SET_B is
// released after the clock edge that would load the 0
#[test]
fn the_set_b_removal_holds_after_d_has_moved() {
    let (kit, corner, pool, _build) = common::setup(CORNER, 2);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), CELL).expect("bench");
    let v = num(corner.vdd);
    let sources = [
        format!("vclk clk 0 pwl(0 0 '6n-slew_r/1.2' 0 '6n+slew_r/1.2' {v})"),
        format!("vd d 0 pwl(0 {v} 1n {v} 1.05n 0)"),
        format!("vreset_b reset_b 0 {v}"),
        "vscd scd 0 0".to_string(),
        "vsce sce 0 0".to_string(),
        format!("vset_b set_b 0 pwl(0 0 '6n+offset-slew_c/1.2' 0 '6n+offset+slew_c/1.2' {v})"),
    ];
    let spec = own_start(&bench, "SET_B", "removal_rising", "rise_constraint", &sources, 1.1e-9);
    let misses = misses(&bench, &spec);
    assert!(misses.is_empty(), "the written removal is optimistic after D has moved: {misses:#?}");
}
