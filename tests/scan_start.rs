mod common;

use nejit::cells::{self, bench::Bench, constraint_values, ConstraintSpec};
use nejit::checks::unseen::within;
use nejit::deck::num;
use nejit::liberty::{self, find_table};

// The hold of SCD falling (when SCE) of sg13g2_sdfbbp_1 at ss_m40C_1v08,
// searched from a start of its own: a clock edge at 0.3 ns loads Q low with
// SCD low, and SCD rises 4.6 ns before the measured edge at 6 ns. The scan
// multiplexer then carries the history that a scan chain gives it, not its
// DC operating point.

const CELL: &str = "sg13g2_sdfbbp_1";
const CORNER: &str = "ss_m40C_1v08";

fn moved_scd(spec: &ConstraintSpec, vdd: f64) -> ConstraintSpec {
    let v = num(vdd);
    let sources = [
        format!("vclk clk 0 pwl(0 0 0.3n 0 0.35n {v} 1.3n {v} 1.35n 0 '6n-slew_r/1.2' 0 '6n+slew_r/1.2' {v})"),
        "vd d 0 0".to_string(),
        format!("vreset_b reset_b 0 {v}"),
        format!("vscd scd 0 pwl(0 0 1.4n 0 1.45n {v} '6n+offset-slew_c/1.2' {v} '6n+offset+slew_c/1.2' 0)"),
        format!("vsce sce 0 {v}"),
        format!("vset_b set_b 0 {v}"),
    ];
    let mut moved = spec.clone();
    moved.search.sources = sources.join("\n");
    moved.search.ramp_after = Some((6e-9, 1.5e-9));
    moved
}

#[test]
fn the_scd_hold_holds_after_scd_has_moved() {
    let (kit, corner, pool, _build) = common::setup(CORNER, 2);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), CELL).expect("bench");
    let spec = cells::plan(&bench)
        .expect("plan")
        .constraints
        .into_iter()
        .find(|s| s.pin == "SCD" && s.kind == "hold_rising" && s.table == "fall_constraint")
        .expect("SCD hold fall");
    assert_eq!(spec.when, Some("SCE"));
    let moved = moved_scd(&spec, corner.vdd);

    let library = liberty::read_file(&common::lib_folder().join(CORNER).join(format!("{CELL}.lib"))).expect("library");
    let cell = library.children("cell").next().expect("cell");
    let table = find_table(cell, "SCD", "CLK", Some("hold_rising"), Some("SCE"), "fall_constraint").expect("table").table().expect("values");

    // off the grid in both axes, and a grid point
    let points = [(0.25e-9, 0.12e-9), (0.174e-9, 0.174e-9)];
    let limits = constraint_values(&bench, &moved, &points).expect("search");
    let mut misses = Vec::new();
    for ((slew_c, slew_r), limit) in points.iter().zip(limits) {
        let written = table.lookup(slew_c * 1e9, slew_r * 1e9) * 1e-9;
        let bound = (0.05 * limit.abs()).max(2e-12);
        println!(
            "SCD hold fall at {:.4} / {:.4} ns: {:.2} ps from the moved start, {:.2} ps written, {:+.2} ps, bound {:.2} ps",
            slew_c * 1e9,
            slew_r * 1e9,
            limit * 1e12,
            written * 1e12,
            (written - limit) * 1e12,
            bound * 1e12
        );
        if !within(written, limit) {
            misses.push(format!("{:.4}/{:.4} ns: written {:.2} ps, needed {:.2} ps", slew_c * 1e9, slew_r * 1e9, written * 1e12, limit * 1e12));
        }
    }
    assert!(misses.is_empty(), "the written hold is optimistic after SCD has moved: {misses:?}");
}
