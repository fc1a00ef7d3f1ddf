mod common;

use nejit::cells::{bench::Bench, ff};
use nejit::liberty::{self, Group};
use std::path::PathBuf;

const CELL: &str = "sg13g2_sdfbbp_1";

fn library() -> Group {
    let folder = std::env::var("NEJIT_LIB").map(PathBuf::from).unwrap_or_else(|_| common::root().join("lib"));
    let path = folder.join("ss_125C_1v08").join(format!("{CELL}.lib"));
    let library = liberty::read_file(&path).unwrap_or_else(|error| panic!("{}: {error:#}", path.display()));
    let cell = library.children("cell").find(|c| c.args[0] == CELL).cloned();
    cell.expect("the cell group")
}

fn timing<'a>(cell: &'a Group, pin: &str, related: &str) -> Vec<&'a Group> {
    let pin = cell.children("pin").find(|p| p.args[0] == pin).expect("pin");
    pin.children("timing").filter(|t| t.attribute("related_pin") == Some(related)).collect()
}

// both pins asserted from either stored value: the written pair and the
// `when` of the clear arcs must be what ngspice shows
#[test]
fn clear_preset_var_and_the_clear_arcs_follow_the_simulation() {
    let (kit, corner, pool, _build) = common::setup("ss_125C_1v08", 2);
    let bench = Bench::new(&kit, &corner, &pool, common::root(), CELL).expect("bench");
    let simulated = ff::clear_preset(&bench).expect("simulation of both asserted");

    let cell = library();
    let ff_group = cell.children("ff").next().expect("ff group");
    let written = (ff_group.attribute("clear_preset_var1"), ff_group.attribute("clear_preset_var2"));
    assert_eq!(written, (Some(&*simulated.0.to_string()), Some(&*simulated.1.to_string())), "simulated {simulated:?}");

    // a winning preset leaves RESET_B nothing to move while SET_B is low
    let (clear_when, preset_when) = match simulated {
        ('H', 'L') => (Some("SET_B"), None),
        ('L', 'H') => (None, Some("RESET_B")),
        other => panic!("no arc form is written for {other:?}"),
    };
    for pin in ["Q", "Q_N"] {
        for group in timing(&cell, pin, "RESET_B") {
            assert_eq!(group.attribute("when"), clear_when, "{pin} from RESET_B");
        }
        for group in timing(&cell, pin, "SET_B").into_iter().filter(|t| matches!(t.attribute("timing_type"), Some("preset") | Some("clear"))) {
            assert_eq!(group.attribute("when"), preset_when, "{pin} from SET_B");
        }
    }
}
