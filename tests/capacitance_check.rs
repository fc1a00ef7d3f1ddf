mod common;

use nejit::checks::capacitance::{self, edges, job, Options, Stimulus, OHMS};
use nejit::deck::Wave;
use std::path::Path;

// a plain capacitor in place of the cell gives back its value by both definitions
#[test]
fn a_plain_capacitor_reads_back_within_one_percent() {
    let (kit, corner, pool) = common::setup_shared("ss_125C_1v08", 2);
    let farads = 3e-15;
    let stimulus = Stimulus { start: Wave::new(0.0), rests_high: false, held: vec![] };
    let mut jobs = Vec::new();
    for ohms in [OHMS, 4.0 * OHMS] {
        jobs.push(job(&kit, &corner, "capacitor", "A", "cpin a 0 3f", &stimulus, &[], ohms).expect("deck"));
    }
    let logs = pool.run(&jobs);
    for (log, ohms) in logs.into_iter().zip([OHMS, 4.0 * OHMS]) {
        let (rise, fall) = edges(&log.expect("ngspice"), corner.vdd, ohms).expect("edges");
        for (name, edge) in [("rise", rise), ("fall", fall)] {
            println!("{ohms} ohm {name}: {:.4} fF by charge, {:.4} fF by delay", edge.charge * 1e15, edge.effective * 1e15);
            assert!((edge.charge / farads - 1.0).abs() < 0.01, "{name} charge {:e}", edge.charge);
            assert!((edge.effective / farads - 1.0).abs() < 0.01, "{name} effective {:e}", edge.effective);
        }
    }
}

fn check(lib: &str, report: &Path) -> anyhow::Result<()> {
    let kit = nejit::kit::Kit::from_env().expect("kit");
    let root = common::root();
    let build = root.join("build");
    let options = Options {
        cells: &root.join("tests/cases/capacitance/lgcp.list"),
        lib: &root.join(lib),
        report: Some(report),
        effective: None,
        ohms: OHMS,
    };
    capacitance::run(&kit, &root.join("corners/ss_125C_1v08.toml"), options, &build, Some(2))
}

// the copy differs from lib/ in the rise capacitance of GATE alone
#[test]
fn a_doubled_rise_capacitance_fails_and_the_written_one_passes() {
    let folder = tempfile::tempdir().expect("report folder");
    let report = folder.path().join("capacitance.txt");

    check("lib", &report).expect("the written library passes");
    let text = std::fs::read_to_string(&report).expect("report");
    assert!(text.contains("\n# checked sg13g2_lgcp_1.lib sha256 "), "{text}");
    assert!(text.ends_with("\ncapacitance: 6 figures, 6 within the bound: PASS\n"), "{text}");

    let error = check("tests/cases/capacitance/doubled", &report).unwrap_err().to_string();
    assert!(error.contains("1 of 6 pin figures miss"), "{error}");
    let text = std::fs::read_to_string(&report).expect("report");
    let line = text.lines().find(|line| line.contains(" GATE ") && line.contains(" rise ")).expect("GATE rise row");
    assert!(line.ends_with("miss"), "{line}");
    assert!(line.contains("5.9760"), "{line}");
    assert!(text.ends_with("\ncapacitance: 6 figures, 5 within the bound: FAIL\n"), "{text}");
}

// the copy differs from lib/ in the plain capacitance of GATE alone, x1.5
#[test]
fn a_plain_capacitance_past_the_bound_fails() {
    let folder = tempfile::tempdir().expect("report folder");
    let report = folder.path().join("capacitance.txt");
    let error = check("tests/cases/capacitance/plain", &report).unwrap_err().to_string();
    assert!(error.contains("1 of 6 pin figures miss"), "{error}");
    let text = std::fs::read_to_string(&report).expect("report");
    let line = text.lines().find(|line| line.contains(" GATE ") && line.contains(" plain ")).expect("GATE plain row");
    assert!(line.ends_with("miss"), "{line}");
    assert!(line.contains("4.3020"), "{line}");
    assert!(text.ends_with("\ncapacitance: 6 figures, 5 within the bound: FAIL\n"), "{text}");
}

// every input pin of every cell at the corner (lib/, or NEJIT_LIB)
#[test]
fn every_pin_of_the_written_libraries_passes() {
    let kit = nejit::kit::Kit::from_env().expect("kit");
    // the check command's own build/, so that CI's run after the tests is served by the cache
    let build = common::root().join("build");
    let folder = tempfile::tempdir().expect("report folder");
    let list = folder.path().join("cells.list");
    std::fs::write(&list, common::lib_cells("ss_125C_1v08").join("\n")).expect("cell list");
    let report = folder.path().join("capacitance.txt");
    let root = common::root();
    let lib = common::lib_folder();
    let options = Options { cells: &list, lib: &lib, report: Some(&report), effective: None, ohms: OHMS };
    let outcome = capacitance::run(&kit, &root.join("corners/ss_125C_1v08.toml"), options, &build, Some(2));
    let text = std::fs::read_to_string(&report).expect("report");
    println!("{text}");
    outcome.expect("every pin edge within the bound");
    let last = text.lines().last().unwrap_or_default();
    assert!(last.starts_with("capacitance: ") && last.ends_with(" within the bound: PASS"), "{last}");
}

#[test]
fn a_garbled_or_missing_library_fails() {
    let folder = tempfile::tempdir().expect("report folder");
    let report = folder.path().join("capacitance.txt");

    let error = format!("{:#}", check("tests/cases/capacitance/garbled", &report).unwrap_err());
    assert!(error.contains("0.00x988"), "{error}");
    let text = std::fs::read_to_string(&report).expect("report");
    assert!(text.contains("The check could not run") && text.ends_with("\ncapacitance: 0 figures, 0 within the bound: FAIL\n"), "{text}");

    let error = format!("{:#}", check("tests/cases/capacitance/absent", &report).unwrap_err());
    assert!(error.contains("is missing"), "{error}");
}

type Pins = fn(&nejit::cells::bench::Bench, &mut nejit::cells::CellResult) -> anyhow::Result<()>;

/// The characteriser's own charge over swing against the resistor deck.
fn agrees_with_the_resistor_deck(cell: &str, pins: &[&str], output: &str, characterise: Pins) {
    let (kit, corner, pool) = common::setup_shared("ss_125C_1v08", 2);
    let bench = nejit::cells::bench::Bench::new(&kit, &corner, &pool, common::root(), cell).expect("bench");
    let mut result = nejit::cells::CellResult::default();
    characterise(&bench, &mut result).expect("pin capacitance");

    let dut = format!("xdut {} {cell}", bench.ports.join(" "));
    for pin in pins {
        let stimulus = capacitance::stimulus(cell, pin, corner.vdd).expect("quiet state");
        let deck = job(&kit, &corner, cell, pin, &dut, &stimulus, &[output.to_string()], OHMS).expect("deck");
        let log = pool.run(&[deck]).pop().unwrap().expect("ngspice");
        let (rise, fall) = edges(&log, corner.vdd, OHMS).expect("edges");
        let written = &result.capacitance[*pin];
        for (edge, characterised, measured) in [("rise", written.rise, rise.charge), ("fall", written.fall, fall.charge)] {
            let error = (characterised - measured) / measured;
            println!("{cell} {pin} {edge}: {:.4} fF characterised, {:.4} fF by the resistor deck, {:+.2} %", characterised * 1e15, measured * 1e15, error * 100.0);
            assert!(error.abs() <= capacitance::BOUND, "{pin} {edge}: {:.4} fF characterised against {:.4} fF by the resistor deck", characterised * 1e15, measured * 1e15);
        }
    }
}

#[test]
fn the_characterised_pin_capacitance_agrees_with_the_resistor_deck() {
    agrees_with_the_resistor_deck("sg13g2_lgcp_1", &["CLK", "GATE"], "gclk", nejit::cells::icg::pins);
}

#[test]
fn the_characterised_latch_pin_capacitance_agrees_with_the_resistor_deck() {
    agrees_with_the_resistor_deck("sg13g2_dlhq_1", &["D", "GATE"], "q", nejit::cells::latch::pins);
}
