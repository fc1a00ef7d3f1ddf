mod common;

use nejit::cells::{self, bench::Bench, constraint_values};
use nejit::checks::constraints::{check_cell, Row, TableName, TIME_STEP};
use nejit::liberty::{self, Group};

const CELL: &str = "sg13g2_dfrbp_1";
const COMMITTED: &str = "lib/ss_125C_1v08/sg13g2_dfrbp_1.lib";

fn setup_rise(name: &TableName) -> bool {
    name.pin == "D" && name.timing_type == "setup_rising" && name.table == "rise_constraint"
}

fn read(path: &str) -> Group {
    let text = std::fs::read_to_string(common::root().join(path)).expect("library file");
    liberty::read(&text).expect("library")
}

fn check(library: &Group, select: &dyn Fn(&TableName) -> bool) -> Vec<Row> {
    let (kit, corner, pool) = common::setup_shared("ss_125C_1v08", 2);
    let rows = check_cell(&kit, &corner, &pool, CELL, library, select, TIME_STEP).expect("check");
    for row in &rows {
        println!("{} {} {}: limit {:?}, +1 ps {:?}, -1 ps {:?}, {}", row.name.pin, row.name.timing_type, row.name.table, row.limit, row.plus, row.minus, row.verdict());
    }
    rows
}

/// The values group of the D setup rise table.
fn setup_rise_values(library: &mut Group) -> &mut Vec<String> {
    let cell = library.groups.iter_mut().find(|g| g.kind == "cell").expect("cell");
    let pin = cell.groups.iter_mut().find(|g| g.kind == "pin" && g.args.first().map(String::as_str) == Some("D")).expect("pin D");
    let timing = pin
        .groups
        .iter_mut()
        .find(|g| g.kind == "timing" && g.attribute("timing_type") == Some("setup_rising"))
        .expect("setup timing");
    let table = timing.groups.iter_mut().find(|g| g.kind == "rise_constraint").expect("rise_constraint");
    &mut table.complex.iter_mut().find(|(name, _)| name == "values").expect("values").1
}

// every constraint table of every cell at the corner (lib/, or NEJIT_LIB)
#[test]
fn every_table_of_the_written_libraries_passes() {
    let (kit, corner, pool) = common::setup_shared("ss_125C_1v08", 2);
    let mut failed = Vec::new();
    let mut count = 0;
    for cell in common::lib_cells("ss_125C_1v08") {
        let library = liberty::read_file(&common::lib_folder().join("ss_125C_1v08").join(format!("{cell}.lib"))).expect("library");
        let rows = check_cell(&kit, &corner, &pool, &cell, &library, &|_| true, TIME_STEP).unwrap_or_else(|e| panic!("{cell}: {e:#}"));
        for row in &rows {
            println!("{cell} {} {} {} {}: limit {:?}, {}", row.name.pin, row.name.timing_type, row.name.table, row.name.mode(), row.limit, row.verdict());
            if !row.passes() {
                failed.push(format!("{cell} {} {} {} {} {}", row.name.pin, row.name.related, row.name.timing_type, row.name.table, row.name.mode()));
            }
        }
        count += rows.len();
    }
    assert!(count > 0);
    assert!(failed.is_empty(), "{failed:#?}");
}

#[test]
fn the_committed_setup_table_passes() {
    let rows = check(&read(COMMITTED), &setup_rise);
    assert_eq!(rows.len(), 1);
    assert!(rows[0].passes(), "{}", rows[0].verdict());
}

#[test]
fn a_doubled_setup_table_fails_on_its_value() {
    let rows = check(&read("tests/cases/constraints/sg13g2_dfrbp_1_setup_doubled.lib"), &setup_rise);
    assert_eq!(rows.len(), 1);
    assert!(!rows[0].passes());
    assert!(rows[0].problem.is_none(), "{}", rows[0].verdict());
    assert!(rows[0].minus.as_ref().expect("minus trial").meets, "{}", rows[0].verdict());
}

#[test]
fn a_garbled_table_fails() {
    let rows = check(&read("tests/cases/constraints/sg13g2_dfrbp_1_setup_garbled.lib"), &setup_rise);
    assert_eq!(rows.len(), 1);
    assert!(!rows[0].passes());
    assert!(rows[0].verdict().contains("unreadable table"), "{}", rows[0].verdict());
}

#[test]
fn a_missing_table_fails() {
    let rows = check(&read("tests/cases/constraints/sg13g2_dfrbp_1_setup_missing.lib"), &setup_rise);
    assert_eq!(rows.len(), 1);
    assert!(!rows[0].passes());
    assert!(rows[0].verdict().contains("missing from the Liberty"), "{}", rows[0].verdict());
}

#[test]
fn a_table_the_check_does_not_know_fails() {
    let mut library = read(COMMITTED);
    let cell = library.groups.iter_mut().find(|g| g.kind == "cell").expect("cell");
    let pin = cell.groups.iter_mut().find(|g| g.kind == "pin" && g.args.first().map(String::as_str) == Some("D")).expect("pin D");
    for timing in pin.groups.iter_mut().filter(|g| g.kind == "timing") {
        for (name, value) in timing.attributes.iter_mut() {
            if name == "timing_type" && value == "setup_rising" {
                *value = "setup_falling".into();
            }
        }
    }
    let rows = check(&library, &|name| name.pin == "D" && name.timing_type.starts_with("setup") && name.table == "rise_constraint");
    assert_eq!(rows.len(), 2);
    assert!(rows.iter().all(|r| !r.passes()));
    assert!(rows.iter().any(|r| r.verdict().contains("no definition")));
    assert!(rows.iter().any(|r| r.verdict().contains("missing from the Liberty")));
}

// One grid point searched by the characteriser and written into the table,
// then checked. The planted fault tests/faults/search_limit_doubled.patch
// must fail here.
#[test]
fn a_searched_limit_meets_the_check() {
    let mut library = read(COMMITTED);
    let (kit, corner, pool) = common::setup_shared("ss_125C_1v08", 2);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), CELL).expect("bench");
    let plan = cells::plan(&bench).expect("plan");
    let spec = plan.constraints.iter().find(|s| s.pin == "D" && s.kind == "setup_rising" && s.table == "rise_constraint").expect("setup rise");

    // the middle point of the committed index, as CI rebuilds it
    let table = liberty::find_table(library.children("cell").next().expect("cell"), "D", "CLK", Some("setup_rising"), None, "rise_constraint").unwrap().table().unwrap();
    let (i, j) = (table.index_1.len() / 2, table.index_2.len() / 2);
    let point = (table.index_1[i] * 1e-9, table.index_2[j] * 1e-9);
    let limit = constraint_values(&bench, spec, &[point]).expect("search")[0];
    println!("searched limit at {:.4}/{:.4} ns: {:.6} ns, written {:.6} ns", point.0 * 1e9, point.1 * 1e9, limit * 1e9, table.values[i][j]);

    let rows = setup_rise_values(&mut library);
    let mut row: Vec<String> = rows[i].split(',').map(|v| v.trim().to_string()).collect();
    row[j] = format!("{:.6}", limit * 1e9);
    rows[i] = row.join(", ");
    let checked = check_cell(&kit, &corner, &pool, CELL, &library, &setup_rise, TIME_STEP).expect("check");
    assert_eq!(checked.len(), 1);
    assert!(checked[0].passes(), "the searched limit fails the constraint check: {}", checked[0].verdict());
}

/// The values of a hold table of the latch case, and the middle point's row and column.
fn latch_hold_values<'l>(library: &'l mut Group, table: &str) -> (&'l mut Vec<String>, usize, usize) {
    let cell = library.groups.iter_mut().find(|g| g.kind == "cell").expect("cell");
    let pin = cell.groups.iter_mut().find(|g| g.kind == "pin").expect("pin D");
    let timing = pin.groups.iter_mut().find(|g| g.kind == "timing").expect("hold timing");
    let group = timing.groups.iter_mut().find(|g| g.kind == table).expect("table");
    let read = group.table().expect("values");
    let (i, j) = (read.index_1.len() / 2, read.index_2.len() / 2);
    (&mut group.complex.iter_mut().find(|(name, _)| name == "values").expect("values").1, i, j)
}

fn shifted(library: &Group, table: &str, picoseconds: f64) -> Group {
    let mut copy = library.clone();
    let (rows, i, j) = latch_hold_values(&mut copy, table);
    let mut row: Vec<String> = rows[i].split(',').map(|v| v.trim().to_string()).collect();
    let value: f64 = row[j].parse().expect("a number");
    row[j] = format!("{:.6}", value + picoseconds * 1e-3);
    rows[i] = row.join(", ");
    copy
}

// the hold of the latch keeps Q low on a rising D (stay-off) and high on a
// falling D (stay-on); each written limit passes, and 3 ps either way fails
#[test]
fn the_latch_hold_tables_pass_at_their_limits_and_fail_shifted() {
    let library = read("tests/cases/constraints/sg13g2_dlhq_1_hold.lib");
    let (kit, corner, pool) = common::setup_shared("ss_125C_1v08", 2);
    let hold = |name: &TableName| name.timing_type == "hold_falling";
    let rows = check_cell(&kit, &corner, &pool, "sg13g2_dlhq_1", &library, &hold, TIME_STEP).expect("check");
    for row in &rows {
        println!("{} {} {}: limit {:?}, +1 ps {:?}, -1 ps {:?}, {}", row.name.pin, row.name.timing_type, row.name.table, row.limit, row.plus, row.minus, row.verdict());
    }
    assert_eq!(rows.len(), 2);
    assert!(rows.iter().all(Row::passes));
    for table in ["rise_constraint", "fall_constraint"] {
        let only = |name: &TableName| name.timing_type == "hold_falling" && name.table == table;
        for (picoseconds, verdict) in [(3.0, "minus 1 ps still meets"), (-3.0, "plus 1 ps misses")] {
            let rows = check_cell(&kit, &corner, &pool, "sg13g2_dlhq_1", &shifted(&library, table, picoseconds), &only, TIME_STEP).expect("check");
            assert_eq!(rows.len(), 1);
            assert!(rows[0].verdict().contains(verdict), "{table} moved by {picoseconds} ps: {}", rows[0].verdict());
        }
    }
}
