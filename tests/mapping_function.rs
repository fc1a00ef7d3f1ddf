use nejit::checks::mapping::{self, Outcome};
use nejit::corner::Corner;
use nejit::kit::Kit;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Mutex, MutexGuard};

const CORNER: &str = "ss_125C_1v08";
const WRITTEN: [&str; 2] = ["sg13g2_dfrbp_1", "sg13g2_lgcp_1"];
const NEW: [&str; 4] = ["sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_sdfbbp_1", "sg13g2_slgcp_1"];

// the checks share one build folder, so that the ngspice traces of the kit
// netlists are cached between tests, and take turns in it
static BUILD: Mutex<()> = Mutex::new(());

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn corner(kit: &Kit) -> Corner {
    Corner::load(&root().join(format!("corners/{CORNER}.toml")), kit).expect("corner")
}

/// The library under test: NEJIT_LIB, or the committed lib/.
fn written_lib() -> PathBuf {
    std::env::var_os("NEJIT_LIB").map(PathBuf::from).unwrap_or_else(|| root().join("lib"))
}

fn build() -> (MutexGuard<'static, ()>, PathBuf) {
    let turn = BUILD.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    // the check command's own build/, so that CI's run after the tests is served by the cache
    (turn, Path::new(env!("CARGO_MANIFEST_DIR")).join("build"))
}

/// A lib folder of the six cells. Each file comes from the library under
/// test where it holds one, the four new cells otherwise from their stand-ins,
/// and `replace` puts other text in place of one cell's file.
fn six_cells(replace: Option<(&str, &str)>) -> (tempfile::TempDir, PathBuf) {
    let lib = tempfile::tempdir().expect("lib folder");
    let folder = lib.path().join(CORNER);
    fs::create_dir_all(&folder).unwrap();
    for cell in WRITTEN.iter().chain(&NEW) {
        let written = written_lib().join(CORNER).join(format!("{cell}.lib"));
        let source = match written.exists() {
            true => written,
            false if NEW.contains(cell) => {
                println!("{cell}: stand-in");
                root().join("tests/cases/mapping/stand_in").join(CORNER).join(format!("{cell}.lib"))
            }
            false => panic!("{} is missing", written.display()),
        };
        let text = match replace {
            Some((name, text)) if name == *cell => text.to_string(),
            _ => fs::read_to_string(&source).unwrap(),
        };
        fs::write(folder.join(format!("{cell}.lib")), text).unwrap();
    }
    let path = lib.path().to_path_buf();
    (lib, path)
}

fn stand_in(cell: &str) -> String {
    fs::read_to_string(root().join("tests/cases/mapping/stand_in").join(CORNER).join(format!("{cell}.lib"))).unwrap()
}

fn check(lib: &Path, build: &Path) -> Outcome {
    let kit = Kit::from_env().expect("kit");
    let (_, outcome) = mapping::check(&kit, &corner(&kit), lib, build, Some(2)).expect("check ran");
    println!("{}", mapping::render(&outcome));
    outcome
}

fn netlist(build: &Path) -> String {
    fs::read_to_string(build.join("mapping").join(CORNER).join("mapped.v")).unwrap()
}

/// The instance of `cell` in a written netlist, from its type to its closing parenthesis.
fn instance<'a>(netlist: &'a str, cell: &str) -> Vec<&'a str> {
    netlist.match_indices(&format!("  {cell} ")).map(|(at, _)| &netlist[at..at + netlist[at..].find(");").unwrap()]).collect()
}

#[test]
fn six_cells_are_mapped_proved_and_traced() {
    let (_turn, build) = build();
    let (_lib, lib) = six_cells(None);
    let outcome = check(&lib, &build);
    assert!(outcome.problems.is_empty(), "{:?}", outcome.problems);
    assert!(outcome.findings.iter().any(|f| f.starts_with("equivalence:") && f.contains(": proved")));
    for cell in WRITTEN.iter().chain(&NEW) {
        assert!(
            outcome.findings.iter().any(|f| f.starts_with(&format!("function of {cell}:")) && f.ends_with("explained by the Liberty model")),
            "{cell} was not traced"
        );
    }

    // the plain gates on load_a and load_b, the test-enabled one on load_c
    let netlist = netlist(&build);
    let plain = instance(&netlist, "sg13g2_lgcp_1");
    assert_eq!(plain.len(), 2);
    assert!(plain.iter().any(|i| i.contains(".GATE(load_a)")) && plain.iter().any(|i| i.contains(".GATE(load_b)")));
    let tested = instance(&netlist, "sg13g2_slgcp_1");
    assert_eq!(tested.len(), 1);
    assert!(tested[0].contains(".GATE(load_c)") && tested[0].contains(".SCE(test_en)"), "{}", tested[0]);
    assert!(instance(&netlist, "sg13g2_dfrbp_2").is_empty());
}

// Q and Q_N carry each other's function; dfflibmap follows the swapped
// function and drives bank_b from Q_N, so the netlist still proves equal on
// the copy's own behaviour and only the ngspice trace can catch it
#[test]
fn swapped_iq_and_iqn_fail_on_the_function() {
    let (_turn, build) = build();
    let swapped = fs::read_to_string(root().join("tests/cases/mapping/sg13g2_dfrbp_1_iq_swapped.lib")).unwrap();
    let (_lib, lib) = six_cells(Some(("sg13g2_dfrbp_1", &swapped)));
    let outcome = check(&lib, &build);
    assert!(netlist(&build).contains(".Q_N(bank_b[0])"), "the copy no longer maps bank_b onto Q_N");
    assert!(
        outcome.problems.iter().any(|p| p.starts_with("function of sg13g2_dfrbp_1: no starting state of the Liberty model gives what ngspice gave")),
        "the swapped copy passed the function comparison: {:?}",
        outcome.problems
    );
    assert_eq!(outcome.problems.len(), 1, "{:?}", outcome.problems);
}

// the design's RTL twin and the kit netlist both take SD when SCE is high,
// so the inverted copy fails the proof and the trace
#[test]
fn an_inverted_scan_enable_fails_the_proof_and_the_trace() {
    let (_turn, build) = build();
    let inverted = fs::read_to_string(root().join("tests/cases/mapping/sg13g2_sdfbbp_1_sce_inverted.lib")).unwrap();
    let (_lib, lib) = six_cells(Some(("sg13g2_sdfbbp_1", &inverted)));
    let outcome = check(&lib, &build);
    assert!(
        outcome.problems.iter().any(|p| p.starts_with("equivalence: mapped netlist against design.sv not proved: a counterexample from reset")),
        "the proof passed the inverted scan enable: {:?}",
        outcome.problems
    );
    assert!(
        outcome.problems.iter().any(|p| p.starts_with("function of sg13g2_sdfbbp_1: no starting state of the Liberty model")),
        "the trace passed the inverted scan enable: {:?}",
        outcome.problems
    );
    assert_eq!(outcome.problems.len(), 2, "{:?}", outcome.problems);
}

// The kit netlist shows Q = 1 and Q_N = 0 while RESET_B and SET_B are both
// low. A copy that states otherwise for either variable fails its trace at an
// event with both low. The design uses Q alone, so the proof fails only on
// the first variable.
#[test]
fn the_trace_judges_both_outputs_with_clear_and_preset_active() {
    let (_turn, build) = build();
    let events = mapping::events(6, mapping::TOURS, mapping::SEED);
    for (first, second, proved) in [("L", "H", false), ("H", "H", true)] {
        let text = stand_in("sg13g2_sdfbbp_1")
            .replace("clear_preset_var1 : H;", &format!("clear_preset_var1 : {first};"))
            .replace("clear_preset_var2 : L;", &format!("clear_preset_var2 : {second};"));
        let (_lib, lib) = six_cells(Some(("sg13g2_sdfbbp_1", &text)));
        let outcome = check(&lib, &build);
        let problem = outcome.problems.iter().find(|p| p.starts_with("function of sg13g2_sdfbbp_1:")).expect("the trace passed");
        let event: usize = problem.split("up to event ").nth(1).and_then(|rest| rest.split(' ').next()).and_then(|n| n.parse().ok()).expect(problem);

        // the events follow the model's inputs
        let model = nejit::checks::behaviour::models(&nejit::liberty::read(&text).unwrap()).unwrap().remove(0);
        let [reset, set] = ["RESET_B", "SET_B"].map(|pin| model.inputs.iter().position(|p| p == pin).unwrap());
        assert!(!events[event][reset] && !events[event][set], "{first} {second}: event {event} does not hold both low: {problem}");
        let failed = outcome.problems.iter().any(|p| p.starts_with("equivalence:"));
        assert_eq!(failed, !proved, "{first} {second}: {:?}", outcome.problems);
    }
}

/// Runs the trace script of one model on levels given as (inputs, outputs),
/// an output left out as None.
fn explained(verilog: &str, model: &nejit::checks::behaviour::CellModel, steps: &[(Vec<bool>, Vec<Option<bool>>)]) -> bool {
    let work = tempfile::tempdir().unwrap();
    fs::write(work.path().join("cells.v"), verilog).unwrap();
    let inputs: Vec<Vec<bool>> = steps.iter().map(|s| s.0.clone()).collect();
    let outputs: Vec<Vec<Option<bool>>> = steps.iter().map(|s| s.1.clone()).collect();
    fs::write(work.path().join("trace.ys"), mapping::trace_script(model, &inputs, &outputs)).unwrap();
    let run = Command::new("yosys").current_dir(work.path()).args(["-q", "-l", "trace.log", "-s", "trace.ys"]).output().expect("yosys");
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    mapping::model_found(&fs::read_to_string(work.path().join("trace.log")).unwrap()).unwrap()
}

// clear alone, both, preset alone, both, clear alone; each value of
// clear_preset_var1 and 2 must give exactly the levels Liberty defines
#[test]
fn clear_preset_var_values_behave_as_liberty_defines() {
    let flop = "library (x) {\n  cell (f) {\n    ff (IQ,IQN) {\n      clocked_on : \"CLK\";\n      next_state : \"D\";\n      clear : \"!RESET_B\";\n      preset : \"!SET_B\";\n      clear_preset_var1 : FIRST;\n      clear_preset_var2 : SECOND;\n    }\n    pin (CLK) { direction : input; }\n    pin (D) { direction : input; }\n    pin (RESET_B) { direction : input; }\n    pin (SET_B) { direction : input; }\n    pin (Q) { direction : output; function : \"IQ\"; }\n    pin (Q_N) { direction : output; function : \"IQN\"; }\n  }\n}\n";
    // RESET_B and SET_B of each step, with what Q and Q_N showed before
    let controls = [(false, true), (false, false), (true, false), (false, false), (false, true)];
    let value = |name: &str, before: bool| match name {
        "L" => Some(false),
        "H" => Some(true),
        "N" => Some(before),
        "T" => Some(!before),
        _ => None,
    };
    for first in ["L", "H", "N", "T", "X"] {
        for second in ["L", "H", "N", "T", "X"] {
            let library = nejit::liberty::read(&flop.replace("FIRST", first).replace("SECOND", second)).unwrap();
            let model = nejit::checks::behaviour::models(&library).unwrap().remove(0);
            let mut steps = Vec::new();
            let mut shown = (false, true);
            for &(reset, set) in &controls {
                let levels = match (reset, set) {
                    (false, false) => (value(first, shown.0), value(second, shown.1)),
                    (false, true) => (Some(false), Some(true)),
                    _ => (Some(true), Some(false)),
                };
                steps.push((vec![false, false, reset, set], vec![levels.0, levels.1]));
                // an unknown level is followed by a release to one side, which sets it again
                shown = (levels.0.unwrap_or(shown.0), levels.1.unwrap_or(shown.1));
            }
            assert!(explained(&model.verilog, &model, &steps), "{first} {second}: the defined levels have no model");

            // every defined level while both are active is the only one
            for step in [1, 3] {
                for output in 0..2 {
                    let Some(level) = steps[step].1[output] else {
                        for level in [false, true] {
                            let mut free = steps.clone();
                            free[step].1[output] = Some(level);
                            assert!(explained(&model.verilog, &model, &free), "{first} {second}: X must allow {level} at step {step}");
                        }
                        continue;
                    };
                    let mut wrong = steps.clone();
                    wrong[step].1[output] = Some(!level);
                    assert!(!explained(&model.verilog, &model, &wrong), "{first} {second}: output {output} at step {step} is not fixed");
                }
            }
        }
    }
}

#[test]
fn a_missing_or_garbled_library_fails() {
    let (_turn, build) = build();
    let kit = Kit::from_env().expect("kit");
    let corner = corner(&kit);

    let empty = tempfile::tempdir().unwrap();
    let error = mapping::check(&kit, &corner, empty.path(), &build, Some(2)).unwrap_err();
    assert!(format!("{error:#}").contains("is missing"), "{error:#}");

    let text = fs::read_to_string(written_lib().join(CORNER).join("sg13g2_dfrbp_1.lib")).unwrap();
    let (_lib, cut) = six_cells(Some(("sg13g2_dfrbp_1", &text[..text.len() / 2])));
    let error = mapping::check(&kit, &corner, &cut, &build, Some(2)).unwrap_err();
    assert!(format!("{error:#}").contains("reading"), "{error:#}");

    let (_lib, unread) = six_cells(Some(("sg13g2_dfrbp_1", &text.replace("function : \"IQN\";", ""))));
    let error = mapping::check(&kit, &corner, &unread, &build, Some(2)).unwrap_err();
    assert!(format!("{error:#}").contains("output Q_N has no function"), "{error:#}");

    let garbled = stand_in("sg13g2_sdfbbp_1").replace("clear_preset_var1 : H;", "clear_preset_var1 : Q;");
    let (_lib, unread) = six_cells(Some(("sg13g2_sdfbbp_1", &garbled)));
    let error = mapping::check(&kit, &corner, &unread, &build, Some(2)).unwrap_err();
    assert!(format!("{error:#}").contains("clear_preset_var1 Q is none of"), "{error:#}");

    // without the test-enabled gate the check must name it, however it ends
    let (_lib, five) = six_cells(None);
    fs::remove_file(five.join(CORNER).join("sg13g2_slgcp_1.lib")).unwrap();
    let named = match mapping::check(&kit, &corner, &five, &build, Some(2)) {
        Ok((_, outcome)) => outcome.problems.iter().any(|p| p.contains("has sg13g2_slgcp_1")),
        Err(error) => format!("{error:#}").contains("has sg13g2_slgcp_1"),
    };
    assert!(named, "a missing sg13g2_slgcp_1 was not named");
}
