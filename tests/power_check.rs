mod common;

use nejit::checks::power::{self, when::Expr, Context, Event, Row, ENERGY_PCT, LEAKAGE_PCT};
use nejit::corner::Corner;
use nejit::kit::Kit;
use nejit::liberty::{self, Group};
use nejit::pool::{Job, Pool};
use std::fs;

const CORNER: &str = "ss_125C_1v08";

fn committed(cell: &str) -> String {
    fs::read_to_string(common::root().join("lib").join(CORNER).join(format!("{cell}.lib"))).expect("committed library")
}

fn case(name: &str) -> String {
    fs::read_to_string(common::root().join("tests/cases/power").join(name)).expect("test case")
}

fn check(kit: &Kit, corner: &Corner, pool: &Pool, text: &str) -> Vec<Row> {
    let library = liberty::read(text).expect("library");
    let rows = power::check_cell(kit, corner, pool, common::root(), &library).expect("check");
    let (report, _) = power::report(&rows, "test", corner, &[]);
    println!("{report}");
    rows
}

fn row<'r>(rows: &'r [Row], group: &str, edge: &str) -> &'r Row {
    rows.iter().find(|r| r.group == group && r.edge == edge).unwrap_or_else(|| panic!("no row {group} {edge}"))
}

fn cell_of(library: &Group) -> &Group {
    library.children("cell").next().expect("cell")
}

fn run(pool: &Pool, job: Job) -> nejit::parse::Log {
    pool.run(&[job]).pop().expect("log").expect("run")
}

// the CI sample's library of the corner (lib/, or NEJIT_LIB), every group; a
// miss here is a miss of the characteriser. The other files are held to the
// committed report (tests/committed_reports.rs): the whole check of six
// cells took 1,463 s of a 2-core CI run (design review row 62)
#[test]
fn the_written_libraries_pass() {
    let (kit, corner, pool) = common::setup_shared(CORNER, 2);
    let list = fs::read_to_string(common::root().join("cells/ci.list")).expect("CI sample list");
    let sample: Vec<&str> = list.lines().map(str::trim).filter(|l| !l.is_empty() && !l.starts_with('#')).collect();
    let cells: Vec<String> = common::lib_cells(CORNER).into_iter().filter(|cell| sample.contains(&cell.as_str())).collect();
    assert_eq!(cells.len(), sample.len(), "a cell of the CI sample has no library under {}", common::lib_folder().display());
    let mut failed = Vec::new();
    for cell in cells {
        let text = fs::read_to_string(common::lib_folder().join(CORNER).join(format!("{cell}.lib"))).expect("library");
        for row in check(&kit, &corner, &pool, &text) {
            if !row.passes() {
                failed.push(format!("{} {} {} {:?} {:?}", row.cell, row.group, row.edge, row.simulated, row.problem));
            }
        }
    }
    assert!(failed.is_empty(), "committed figures outside the bound: {failed:#?}");
}

// the audit's swap: the quiet inputs pass as committed and fail swapped, edge by edge
#[test]
fn the_quiet_inputs_are_told_apart_by_edge() {
    let (kit, corner, pool) = common::setup_shared(CORNER, 2);
    let quiet = ["CLK when (!D * RESET_B * !Q * Q_N)", "D when (!CLK * RESET_B * !Q * Q_N)", "RESET_B when (!CLK * !D * !Q * Q_N)"];
    let plain = check(&kit, &corner, &pool, &committed("sg13g2_dfrbp_1"));
    let swapped = check(&kit, &corner, &pool, &case("sg13g2_dfrbp_1_quiet_swapped.lib"));
    for group in quiet {
        for edge in ["rise", "fall"] {
            assert!(row(&plain, group, edge).passes(), "a quiet-input row of the committed library fails: {group} {edge}");
            assert!(!row(&swapped, group, edge).passes(), "the swapped copy passes {group} {edge}");
            assert_eq!(row(&plain, group, edge).swap, Some(true), "a swap of {group} would pass");
        }
    }
}

#[test]
fn halved_leakage_fails_every_state() {
    let (kit, corner, pool) = common::setup_shared(CORNER, 2);
    let rows = check(&kit, &corner, &pool, &case("sg13g2_dfrbp_1_leakage_halved.lib"));
    let leakage: Vec<&Row> = rows.iter().filter(|r| r.leakage).collect();
    assert_eq!(leakage.len(), 13);
    for row in leakage {
        assert!(row.problem.is_none(), "{}: {:?}", row.group, row.problem);
        assert!(!row.passes(), "{} passes halved", row.group);
    }
}

// review row 35: a plain operating point returns one stored state for both
#[test]
fn the_two_stored_states_of_dfrbp_1_come_out_apart() {
    let (kit, corner, pool) = common::setup_shared(CORNER, 2);
    let library = liberty::read(&committed("sg13g2_dfrbp_1")).unwrap();
    let context = Context::new(&kit, &corner, common::root(), cell_of(&library)).unwrap();
    let mut powers = Vec::new();
    for (when, written) in [("!CLK&!D&RESET_B&!Q&Q_N", 2349.4727e-12), ("!CLK&!D&RESET_B&Q&!Q_N", 3152.3741e-12)] {
        let state = context.leakage_state(&Expr::parse(when).unwrap()).unwrap();
        let transient = run(&pool, context.state_job(&state).unwrap());
        let operating = run(&pool, context.leakage_job(&state, &transient).unwrap());
        let power = context.static_power(&state, &operating).unwrap_or_else(|e| panic!("{when}: {e:#}"));
        println!("{when}: {:.1} pW, written {:.1} pW", power * 1e12, written * 1e12);
        assert!(power::leakage_within(written, power), "{when}: {:.1} pW against {:.1} pW", power * 1e12, written * 1e12);
        powers.push(power);
    }
    let apart = (powers[1] - powers[0]) / powers[0];
    assert!(apart > 0.2, "the stored states are only {:.1} % apart", 100.0 * apart);
}

fn edit(text: &str, from: &str, to: &str) -> String {
    assert_eq!(text.matches(from).count(), 1, "{from}");
    text.replace(from, to)
}

/// Byte range of a pin's group.
fn pin_range(text: &str, pin: &str) -> (usize, usize) {
    let start = text.find(&format!("    pin ({pin}) {{\n")).unwrap_or_else(|| panic!("pin {pin}"));
    let end = start + text[start..].find("\n    }\n").unwrap() + "\n    }\n".len();
    (start, end)
}

/// Byte ranges of the internal_power groups of a pin, with their `when`.
fn power_groups(text: &str, pin: &str) -> Vec<(usize, usize, Option<String>)> {
    let (pin_start, pin_end) = pin_range(text, pin);
    let mut out = Vec::new();
    let mut at = pin_start;
    while let Some(offset) = text[at..pin_end].find("      internal_power () {\n") {
        let start = at + offset;
        let end = start + text[start..].find("\n      }\n").unwrap() + "\n      }\n".len();
        let when = text[start..end].lines().find_map(|line| line.trim().strip_prefix("when : \"").map(|w| w.trim_end_matches("\";").to_string()));
        out.push((start, end, when));
        at = end;
    }
    out
}

/// The text with the given byte ranges left out.
fn without(text: &str, ranges: &[(usize, usize)]) -> String {
    let mut out = String::new();
    let mut at = 0;
    for (start, end) in ranges {
        out.push_str(&text[at..*start]);
        at = *end;
    }
    out.push_str(&text[at..]);
    out
}

#[test]
fn a_garbled_or_unsettable_when_fails() {
    let (kit, corner, pool) = common::setup_shared(CORNER, 2);
    let mut text = committed("sg13g2_dfrbp_1");
    text = edit(&text, "when : \"(!D * RESET_B * !Q * Q_N)\";", "when : \"(!D * RESET_B * !Q * Q_N\";");
    text = edit(&text, "when : \"!CLK&!D&!RESET_B&!Q&Q_N\";", "when : \"!CLK&!D&!RESET_B&Q&!Q_N\";");
    text = edit(&text, "when : \"!CLK&D&!RESET_B&!Q&Q_N\";", "when : \"!CLK&D&!RESETB&!Q&Q_N\";");
    let rows = check(&kit, &corner, &pool, &text);
    for (group, edge) in [
        ("CLK when (!D * RESET_B * !Q * Q_N", "rise"),
        ("CLK when (!D * RESET_B * !Q * Q_N", "fall"),
        ("leakage when !CLK&!D&!RESET_B&Q&!Q_N", ""),
        ("leakage when !CLK&D&!RESETB&!Q&Q_N", ""),
    ] {
        let found = row(&rows, group, edge);
        assert!(found.problem.is_some() && !found.passes(), "{group} {edge} was compared");
    }
}

// a pin without internal_power and a cell without leakage_power fail, never pass empty
#[test]
fn missing_groups_fail() {
    let (kit, corner, pool) = common::setup_shared(CORNER, 2);
    let text = committed("sg13g2_lgcp_1");
    let groups: Vec<(usize, usize)> = power_groups(&text, "GATE").iter().map(|(start, end, _)| (*start, *end)).collect();
    assert!(!groups.is_empty());
    let mut copy = without(&text, &groups);
    while let Some(start) = copy.find("    leakage_power () {") {
        let end = start + copy[start..].find("\n    }\n").unwrap() + "\n    }\n".len();
        copy = format!("{}{}", &copy[..start], &copy[end..]);
    }
    let rows = check(&kit, &corner, &pool, &copy);
    for group in ["GATE has no internal_power group", "the cell has no leakage_power group"] {
        assert!(!row(&rows, group, "").passes(), "{group}");
    }
    let (_, pass) = power::report(&rows, "test", &corner, &[]);
    assert!(!pass);
}

// the check's own figures at one leakage state and one energy, with the
// table moved to 0.99 and 1.01 of the bound on either side
#[test]
fn a_value_just_past_each_bound_fails() {
    let (kit, corner, pool) = common::setup_shared(CORNER, 2);
    let text = committed("sg13g2_dfrbp_1");
    let rows = check(&kit, &corner, &pool, &text);
    let leakage = row(&rows, "leakage when !CLK&!D&RESET_B&Q&!Q_N", "").simulated.unwrap();
    let energy = row(&rows, "D when (!CLK * RESET_B * !Q * Q_N)", "rise").simulated.unwrap();
    // the written leakage line of the state, and the rise row of the D group
    // whose fourth slew (0.3294 ns) is the checked point
    let state = text.find("when : \"!CLK&!D&RESET_B&Q&!Q_N\";").unwrap();
    let value_line = text[state..].lines().find(|line| line.trim_start().starts_with("value : ")).unwrap().trim().to_string();
    let (start, end, _) = power_groups(&text, "D").into_iter().find(|(_, _, when)| when.as_deref() == Some("(!CLK * RESET_B * !Q * Q_N)")).unwrap();
    let group = &text[start..end];
    let rise = &group[group.find("rise_power").unwrap()..];
    let d_rise = rise.lines().find(|line| line.trim_start().starts_with("values (")).unwrap().trim().to_string();
    let written: Vec<&str> = d_rise.trim_start_matches("values (\"").trim_end_matches("\");").split(", ").collect();
    assert_eq!(written.len(), 7);
    for sign in [1.0, -1.0] {
        for (share, passes) in [(0.99, true), (1.01, false)] {
            let moved_leakage = leakage * (1.0 + sign * share * LEAKAGE_PCT / 100.0) * 1e12;
            let moved_energy = energy * (1.0 + sign * share * ENERGY_PCT / 100.0) * 1e12;
            let mut copy = edit(&text, &value_line, &format!("value : {moved_leakage:.6};"));
            let mut moved_row = written.clone();
            let moved_text = format!("{moved_energy:.9}");
            moved_row[3] = &moved_text;
            copy = edit(&copy, &d_rise, &format!("values (\"{}\");", moved_row.join(", ")));
            let moved = check(&kit, &corner, &pool, &copy);
            assert_eq!(row(&moved, "leakage when !CLK&!D&RESET_B&Q&!Q_N", "").passes(), passes, "leakage at {share} of the bound, sign {sign}");
            assert_eq!(row(&moved, "D when (!CLK * RESET_B * !Q * Q_N)", "rise").passes(), passes, "energy at {share} of the bound, sign {sign}");
        }
    }
}

// a default group on CLK must equal its one when group, and fails with rise and fall swapped
#[test]
fn a_default_group_equals_the_greatest_when_group() {
    let (kit, corner, pool) = common::setup_shared(CORNER, 2);
    // CLK keeps one when group, so that the greatest is that group
    let full = committed("sg13g2_dfrbp_1");
    let others: Vec<(usize, usize)> =
        power_groups(&full, "CLK").iter().filter(|(_, _, when)| when.as_deref() != Some("(!D * RESET_B * !Q * Q_N)")).map(|(start, end, _)| (*start, *end)).collect();
    let text = without(&full, &others);
    let start = text.find("      internal_power () {\n        when : \"(!D * RESET_B * !Q * Q_N)\";").unwrap();
    let end = start + text[start..].find("\n      }\n").unwrap() + "\n      }\n".len();
    let group = &text[start..end];
    let default = group.replace("        when : \"(!D * RESET_B * !Q * Q_N)\";\n", "");
    let swapped = default.replace("rise_power", "was_rise").replace("fall_power", "rise_power").replace("was_rise", "fall_power");
    for (extra, passes) in [(default, true), (swapped, false)] {
        let copy = format!("{}{extra}{}", &text[..end], &text[end..]);
        let rows = check(&kit, &corner, &pool, &copy);
        for edge in ["rise", "fall"] {
            assert_eq!(row(&rows, "CLK default", edge).passes(), passes, "default {edge}");
        }
    }
}

// the clock gate's fall from CLK keeps GATE high, where its latch stays as it was
#[test]
fn an_output_edge_takes_the_state_that_changes_least() {
    let kit = Kit::from_env().expect("kit");
    let corner = Corner::load(&common::root().join("corners").join(format!("{CORNER}.toml")), &kit).unwrap();
    let library = liberty::read(&committed("sg13g2_lgcp_1")).unwrap();
    let context = Context::new(&kit, &corner, common::root(), cell_of(&library)).unwrap();
    let fall = context.output_state("GCLK", "CLK", false, false, None).unwrap();
    assert_eq!(context.model.describe(&fall), "CLK=1 GATE=1 GCLK=1");
    let rise = context.output_state("GCLK", "CLK", true, true, None).unwrap();
    assert_eq!(context.model.describe(&rise), "CLK=0 GATE=1 GCLK=0");
    assert!(context.output_state("GCLK", "CLK", true, false, None).is_err());
}

// the latch's Q moves from D only while GATE is high, and from GATE rising
// only onto a D apart from Q; its D edges with GATE high have no quiet state
#[test]
fn the_latch_states_follow_its_latch_group() {
    let kit = Kit::from_env().expect("kit");
    let corner = Corner::load(&common::root().join("corners").join(format!("{CORNER}.toml")), &kit).unwrap();
    let library = liberty::read(&committed("sg13g2_dlhq_1")).unwrap();
    let context = Context::new(&kit, &corner, common::root(), cell_of(&library)).unwrap();
    for (related, related_rise, rise, state) in [
        ("D", true, true, "D=0 GATE=1 Q=0"),
        ("D", false, false, "D=1 GATE=1 Q=1"),
        ("GATE", true, true, "D=1 GATE=0 Q=0"),
        ("GATE", true, false, "D=0 GATE=0 Q=1"),
    ] {
        let found = context.output_state("Q", related, related_rise, rise, None).unwrap();
        assert_eq!(context.model.describe(&found), state, "Q from {related}");
    }
    assert!(context.output_state("Q", "GATE", false, true, None).is_err(), "GATE falling never moves Q");
    let open = Expr::parse("(GATE * !Q)").unwrap();
    assert!(context.find_input_state("D", true, &open).unwrap().is_none());
    assert!(context.find_input_state("D", false, &open).unwrap().is_none());
    let held = context.input_state("D", true, &Expr::parse("(!GATE * Q)").unwrap()).unwrap();
    assert_eq!(context.model.describe(&held), "D=0 GATE=0 Q=1");
}

fn with_line(job: &Job, line: &str) -> Job {
    let mut job = job.clone();
    job.deck = edit(&job.deck, ".control\n", &format!("{line}\n.control\n"));
    job
}

// hand calculation: 463 Mohm across the supply adds V^2/R = 2519.2 pW
#[test]
fn a_resistor_across_the_supply_adds_its_power() {
    let (kit, corner, pool) = common::setup_shared(CORNER, 2);
    let library = liberty::read(&committed("sg13g2_dfrbp_1")).unwrap();
    let context = Context::new(&kit, &corner, common::root(), cell_of(&library)).unwrap();
    let state = context.leakage_state(&Expr::parse("!CLK&!D&RESET_B&Q&!Q_N").unwrap()).unwrap();
    let transient = run(&pool, context.state_job(&state).unwrap());
    let job = context.leakage_job(&state, &transient).unwrap();
    let plain = context.static_power(&state, &run(&pool, job.clone())).unwrap();
    let loaded = context.static_power(&state, &run(&pool, with_line(&job, "rhand vdd vss 463meg"))).unwrap();
    let expected = corner.vdd * corner.vdd / 463e6;
    println!("added {:.2} pW, hand {:.2} pW", (loaded - plain) * 1e12, expected * 1e12);
    assert!(((loaded - plain) - expected).abs() < 1e-3 * expected);
}

// hand calculation: 5 fF from VDD to CLK gives back C V^2 = 5.832 fJ as CLK
// rises and draws it as CLK falls
#[test]
fn a_capacitor_from_the_supply_to_a_quiet_input_moves_each_edge_by_cv2() {
    let (kit, corner, pool) = common::setup_shared(CORNER, 2);
    let library = liberty::read(&committed("sg13g2_dfrbp_1")).unwrap();
    let context = Context::new(&kit, &corner, common::root(), cell_of(&library)).unwrap();
    let when = Expr::parse("(!D * RESET_B * !Q * Q_N)").unwrap();
    let cv2 = 5e-15 * corner.vdd * corner.vdd;
    for (rise, sign) in [(true, -1.0), (false, 1.0)] {
        let state = context.input_state("CLK", rise, &when).unwrap();
        let event = Event { pin: context.model.input_index("CLK").unwrap(), rise, slew: 0.3294e-9, load: power::QUIET_LOAD, state };
        let job = context.event_job("hand", &event).unwrap();
        let plain = context.event_energy(&event, &run(&pool, job.clone())).unwrap();
        let loaded = context.event_energy(&event, &run(&pool, with_line(&job, "chand vdd clk 5f"))).unwrap();
        println!("CLK rise {rise}: moved by {:.4} fJ, hand {:.4} fJ", (loaded - plain) * 1e15, sign * cv2 * 1e15);
        assert!(((loaded - plain) - sign * cv2).abs() < 2e-3 * cv2, "CLK rise {rise}");
    }
}

// the scan flip-flop as its Liberty describes it, with the preset winning
const SCAN: &str = r#"library (x) { cell (sg13g2_sdfbbp_1) {
    ff (IQ,IQN) { clocked_on : "CLK"; next_state : "(D * !SCE) + (SCD * SCE)"; clear : "!RESET_B"; preset : "!SET_B";
        clear_preset_var1 : H; clear_preset_var2 : L; }
    pin (CLK) { direction : input; } pin (D) { direction : input; } pin (RESET_B) { direction : input; }
    pin (SCD) { direction : input; } pin (SCE) { direction : input; } pin (SET_B) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; } pin (Q_N) { direction : output; function : "IQN"; } } }"#;

const SCAN_PINS: [&str; 6] = ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"];

fn scan_context<'a>(kit: &'a Kit, corner: &'a Corner) -> Context<'a> {
    let library = liberty::read(SCAN).unwrap();
    let context = Context::new(kit, corner, common::root(), cell_of(&library)).unwrap();
    context
}

// every when group that the characteriser writes for sg13g2_sdfbbp_1 has a
// state in the check's model where the characteriser measures an edge, and
// none where it writes a scalar 0
#[test]
fn the_scan_flip_flop_groups_find_their_states() {
    use nejit::cells::{ff, Edge};
    let kit = Kit::from_env().expect("kit");
    let corner = Corner::load(&common::root().join("corners").join(format!("{CORNER}.toml")), &kit).unwrap();
    let context = scan_context(&kit, &corner);
    let flop = ff::Flop { scan: true, preset: true, both: true };

    // inputs
    let mut measured = 0;
    for pin in SCAN_PINS {
        for state in ff::states(&flop, pin) {
            let when = ff::when(&flop, pin, &state);
            let (rise, fall) = ff::edges(&flop, pin, &state);
            for (edge, kind) in [(true, rise), (false, fall)] {
                let found = context.find_input_state(pin, edge, &Expr::parse(&when).unwrap()).unwrap();
                assert_eq!(found.is_some(), kind == Edge::Measured, "{pin} {} when {when}", if edge { "rise" } else { "fall" });
                measured += found.is_some() as usize;
            }
        }
    }
    assert!(measured > 300, "{measured} measured input edges");

    // clear and preset arcs, with the side states of the characteriser
    for (clk, d) in [(false, false), (false, true), (true, false), (true, true)] {
        let side = format!("{}CLK * {}D * !SCD * !SCE", if clk { "" } else { "!" }, if d { "" } else { "!" });
        let when = Expr::parse(&format!("({side} * SET_B)")).unwrap();
        assert!(context.find_output_state("Q", "RESET_B", false, false, Some(&when)).unwrap().is_some(), "clear {side}");
        assert!(context.find_output_state("Q_N", "RESET_B", false, true, Some(&when)).unwrap().is_some(), "clear {side}");
        assert!(context.find_output_state("Q", "RESET_B", true, true, Some(&when)).unwrap().is_none(), "RESET_B rising {side}");
        let when = Expr::parse(&format!("({side} * RESET_B)")).unwrap();
        assert!(context.find_output_state("Q", "SET_B", false, true, Some(&when)).unwrap().is_some(), "preset {side}");
        assert!(context.find_output_state("Q_N", "SET_B", false, false, Some(&when)).unwrap().is_some(), "preset {side}");
        assert!(context.find_output_state("Q", "SET_B", true, false, Some(&when)).unwrap().is_none(), "SET_B rising {side}");
    }
    // SET_B falling under RESET_B low sets Q, because the preset wins
    let under_clear = Expr::parse("(!CLK * !D * !SCD * !SCE * !RESET_B)").unwrap();
    let state = context.find_output_state("Q", "SET_B", false, true, Some(&under_clear)).unwrap().expect("preset under the clear");
    assert_eq!(context.model.describe(&state), "CLK=0 D=0 RESET_B=0 SCD=0 SCE=0 SET_B=1 Q=0 Q_N=1");

    // leakage: Q is free with both asynchronous pins high and forced otherwise
    let mut settable = 0;
    for code in 0..64u32 {
        for q in [false, true] {
            let levels: Vec<(&str, bool)> = SCAN_PINS.iter().enumerate().map(|(i, pin)| (*pin, code >> (5 - i) & 1 == 1)).chain([("Q", q), ("Q_N", !q)]).collect();
            let when = levels.iter().map(|(name, high)| if *high { name.to_string() } else { format!("!{name}") }).collect::<Vec<_>>().join("&");
            let (reset_b, set_b) = (levels[2].1, levels[5].1);
            let can_occur = match (reset_b, set_b) {
                (true, true) => true,
                (false, true) => !q,
                _ => q,
            };
            let found = context.leakage_state(&Expr::parse(&when).unwrap());
            assert_eq!(found.is_ok(), can_occur, "{when}");
            settable += found.is_ok() as usize;
        }
    }
    assert_eq!(settable, 80);
}

// the model's stored value against the netlist: both asynchronous pins low
// hold Q set, SET_B released first lets the clear take Q low, and the edges
// of the asynchronous pins leave Q where the model puts it
#[test]
fn the_scan_flip_flop_model_agrees_with_its_netlist() {
    let (kit, corner, pool) = common::setup_shared(CORNER, 2);
    let context = scan_context(&kit, &corner);
    for when in ["!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N", "!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N", "CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N"] {
        let state = context.leakage_state(&Expr::parse(when).unwrap()).unwrap();
        let transient = run(&pool, context.state_job(&state).unwrap());
        let operating = run(&pool, context.leakage_job(&state, &transient).unwrap());
        let power = context.static_power(&state, &operating).unwrap_or_else(|e| panic!("{when}: {e:#}"));
        println!("{when}: {:.1} pW", power * 1e12);
        assert!(power > 0.0);
    }
    let slew = 0.3294e-9;
    let under_clear = Expr::parse("(!CLK * !D * !SCD * !SCE * !RESET_B)").unwrap();
    let preset = context.output_state("Q", "SET_B", false, true, Some(&under_clear)).unwrap();
    let quiet_when = Expr::parse("(!CLK * !D * !SCD * !SCE * !SET_B * Q * !Q_N)").unwrap();
    let quiet = context.input_state("RESET_B", true, &quiet_when).unwrap();
    for (label, event) in [
        ("SET_B fall under the clear", Event { pin: context.model.input_index("SET_B").unwrap(), rise: false, slew, load: power::QUIET_LOAD, state: preset }),
        ("RESET_B rise under the preset", Event { pin: context.model.input_index("RESET_B").unwrap(), rise: true, slew, load: power::QUIET_LOAD, state: quiet }),
    ] {
        let log = run(&pool, context.event_job(label, &event).unwrap());
        let energy = context.event_energy(&event, &log).unwrap_or_else(|e| panic!("{label}: {e:#}"));
        println!("{label}: {:.4} fJ", energy * 1e15);
    }
}
