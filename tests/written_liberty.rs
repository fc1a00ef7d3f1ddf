use nejit::cells::{grid, Edge};
use nejit::liberty::{self, Group};
use std::fs;
use std::path::Path;

// every committed library reads back, names its corner and model sections,
// and says so where the corner lies above the models' qualified range
#[test]
fn committed_libraries_read_back_with_their_header() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib");
    let mut count = 0;
    for corner in fs::read_dir(&root).expect("lib folder") {
        let corner = corner.unwrap().path();
        let name = corner.file_name().unwrap().to_string_lossy().to_string();
        for file in fs::read_dir(&corner).unwrap() {
            let path = file.unwrap().path();
            let text = fs::read_to_string(&path).unwrap();
            let library = liberty::read(&text).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
            let comment = library.attribute("comment").unwrap_or_default();
            assert!(comment.contains(&name) && comment.contains("cornerMOSlv.lib mos_ss"), "{}: {comment}", path.display());
            let temperature: f64 = library.attribute("nom_temperature").unwrap().parse().unwrap();
            assert_eq!(temperature > 125.0, comment.contains("extrapolated above 125 C"), "{}", path.display());
            assert_eq!(library.attribute("nom_voltage"), Some("1.08"));
            assert_eq!(library.children("cell").count(), 1);
            count += 1;
        }
    }
    assert!(count > 0, "no library under lib/");
}

// NEJIT_LIB points these checks at another output folder than lib/
fn libraries() -> Vec<(std::path::PathBuf, liberty::Group)> {
    let root = std::env::var_os("NEJIT_LIB").map(Into::into).unwrap_or_else(|| Path::new(env!("CARGO_MANIFEST_DIR")).join("lib"));
    let mut out = Vec::new();
    for corner in fs::read_dir(&root).expect("lib folder") {
        for file in fs::read_dir(corner.unwrap().path()).unwrap() {
            let path = file.unwrap().path();
            let library = liberty::read(&fs::read_to_string(&path).unwrap()).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
            out.push((path, library));
        }
    }
    assert!(!out.is_empty(), "no library under lib/");
    out
}

fn tables<'a>(group: &'a liberty::Group, out: &mut Vec<&'a liberty::Group>) {
    if group.complex("values").is_some() && group.args != ["scalar"] {
        out.push(group);
    }
    for child in &group.groups {
        tables(child, out);
    }
}

// every table of the committed libraries fits its index, which the CI
// rebuild and the unseen-point check read with --index-from and --lib
#[test]
fn every_committed_table_fits_its_index() {
    for (path, library) in libraries() {
        let mut found = Vec::new();
        tables(&library, &mut found);
        assert!(!found.is_empty());
        for table in found {
            table.table().unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
        }
    }
}

fn pins<'a>(library: &'a liberty::Group, direction: &'a str) -> impl Iterator<Item = (&'a str, &'a liberty::Group)> + 'a {
    library.children("cell").flat_map(move |cell| {
        let name = cell.args[0].as_str();
        cell.children("pin").filter(move |p| p.attribute("direction") == Some(direction)).map(move |p| (name, p))
    })
}

fn number(group: &liberty::Group, name: &str) -> f64 {
    group.attribute(name).unwrap_or_else(|| panic!("pin {} has no {name}", group.args[0])).parse().unwrap()
}

// every table over the load starts on its cell's own load index, and ends
// on its last load, where refinement adds none
#[test]
fn load_tables_hold_the_load_index_of_their_cell() {
    let kit = nejit::kit::Kit::from_env().unwrap();
    let ports = kit.subcircuits().unwrap();
    let mut checked = 0;
    for (path, library) in libraries() {
        for cell in library.children("cell") {
            let description = nejit::description::Description::load(Path::new(env!("CARGO_MANIFEST_DIR")), &cell.args[0], &ports).unwrap();
            let mut found = Vec::new();
            tables(cell, &mut found);
            for table in found.into_iter().filter(|t| t.complex("index_2").is_some() && !t.args[0].starts_with("constraint")) {
                let index: Vec<f64> = table.table().unwrap().index_2.iter().map(|c| c * 1e-12).collect();
                nejit::cells::holds_loads(&index, &description.loads).unwrap_or_else(|e| panic!("{} {}: {e:#}", path.display(), table.args[0]));
                assert!((index[index.len() - 1] - description.last_load()).abs() <= 1e-18, "{} {}: {index:?}", path.display(), table.args[0]);
                checked += 1;
            }
        }
    }
    assert!(checked > 0);
}

// min_capacitance is the least load that every table of the output reaches
#[test]
fn outputs_carry_the_least_load_of_their_index() {
    for (path, library) in libraries() {
        for (cell, pin) in pins(&library, "output") {
            let mut least = f64::MIN;
            for timing in pin.children("timing") {
                for table in &timing.groups {
                    if table.complex("index_2").is_some() {
                        least = least.max(table.table().unwrap().index_2[0]);
                    }
                }
            }
            assert!(least > 0.0, "{} {cell} {}: no table over the load", path.display(), pin.args[0]);
            let min = number(pin, "min_capacitance");
            assert_eq!(min, least, "{} {cell} {}", path.display(), pin.args[0]);
            assert!(min < number(pin, "max_capacitance"));
        }
    }
}

// every output, at max_capacitance behind the largest input slew, drives a
// transition inside the slew index of every written cell
#[test]
fn output_transitions_stay_within_the_slew_index_of_the_driven_cells() {
    let all = libraries();
    let mut limit = f64::MAX;
    for (_, library) in &all {
        for (_, pin) in pins(library, "input") {
            for timing in pin.children("timing") {
                let constraint = timing.attribute("timing_type").is_some_and(|t| !["rising_edge", "clear", "preset"].contains(&t));
                for table in &timing.groups {
                    let table = table.table().unwrap();
                    limit = limit.min(table.index_1[table.index_1.len() - 1]);
                    if constraint && table.index_2 != [0.0, 1.0] {
                        limit = limit.min(table.index_2[table.index_2.len() - 1]);
                    }
                }
            }
        }
    }
    assert_eq!(limit, 2.5074);
    let mut checked = 0;
    for (path, library) in &all {
        for (cell, pin) in pins(library, "output") {
            let max = number(pin, "max_capacitance");
            for timing in pin.children("timing") {
                for name in ["rise_transition", "fall_transition"] {
                    for group in timing.children(name) {
                        let table = group.table().unwrap();
                        let slew = table.index_1[table.index_1.len() - 1];
                        let transition = table.lookup(slew, max);
                        println!("{cell} {} {name} from {}: {transition:.4} ns at {max} pF", pin.args[0], timing.attribute("related_pin").unwrap_or("?"));
                        assert!(transition <= limit, "{} {cell} {} {name}: {transition} ns at {max} pF", path.display(), pin.args[0]);
                        checked += 1;
                    }
                }
            }
        }
    }
    assert!(checked > 0);
}

// each input carries one internal_power group for every state enumerated, in
// order and with no group lacking a when; a measured edge is a table over the
// input slew and any other edge a scalar 0
#[test]
fn input_power_states_are_exactly_the_enumerated_ones() {
    for (path, library) in libraries() {
        for cell in library.children("cell") {
            let kit = nejit::kit::Kit::from_env().unwrap();
            let description = nejit::description::Description::load(Path::new(env!("CARGO_MANIFEST_DIR")), &cell.args[0], &kit.subcircuits().unwrap()).unwrap();
            let written_pair = cell.children("ff").next().and_then(|ff| {
                let var = |name: &str| ff.attribute(name).and_then(|v| v.chars().next());
                Some((var("clear_preset_var1")?, var("clear_preset_var2")?))
            });
            for (name, expected) in nejit::cells::power_states(&description, written_pair).unwrap() {
                let pin = cell.children("pin").find(|p| p.args[0] == name).unwrap();
                let groups: Vec<_> = pin.children("internal_power").collect();
                assert!(groups.iter().all(|g| g.attribute("related_pin").is_none()));
                let written: Vec<&str> = groups.iter().map(|g| g.attribute("when").unwrap_or("")).collect();
                let whens: Vec<&str> = expected.iter().map(|(when, _, _)| when.as_str()).collect();
                assert_eq!(written, whens, "{} {name}", path.display());
                for (group, (when, rise, fall)) in groups.iter().zip(&expected) {
                    for (table, edge) in [("rise_power", rise), ("fall_power", fall)] {
                        let found = group.children(table).next().unwrap_or_else(|| panic!("{} {name} {when}: no {table}", path.display()));
                        if *edge == Edge::Measured {
                            assert_ne!(found.args, ["scalar"], "{} {name} {when} {table}", path.display());
                            assert_eq!(found.table().unwrap().index_1.len(), grid::SLEWS.len(), "{} {name} {when} {table}", path.display());
                        } else {
                            assert_eq!(found.args, ["scalar"], "{} {name} {when} {table}", path.display());
                            assert_eq!(found.complex("values").unwrap(), ["0"], "{} {name} {when} {table}", path.display());
                        }
                    }
                }
            }
        }
    }
}

/// The pin of a clear or preset attribute of one literal, and whether it is
/// asserted high.
fn literal(text: &str) -> (String, bool) {
    let text = text.trim();
    match text.strip_prefix('!') {
        Some(pin) => (pin.trim().to_string(), false),
        None => (text.to_string(), true),
    }
}

/// The input levels of a `when` that is a product of single pins.
fn levels(when: &str) -> std::collections::BTreeMap<String, bool> {
    when.trim_start_matches('(').trim_end_matches(')').split('*').map(literal).collect()
}

type Levels = std::collections::BTreeMap<String, bool>;

/// Every state of the inputs other than `related` in which the asserting
/// edge of `related` moves Q, read from the ff group: an asynchronous pin
/// moves Q in every state but those where the other one is asserted and wins
/// by clear_preset_var1. With each state, whether the releasing edge moves Q
/// too: it does where the other pin is asserted and `related` is the winner.
fn moving_states(cell: &Group, related: &str) -> Vec<(Levels, bool)> {
    let ff = cell.children("ff").next().expect("ff group");
    let clear = ff.attribute("clear").map(literal);
    let preset = ff.attribute("preset").map(literal);
    let winner = ff.attribute("clear_preset_var1").and_then(|v| v.chars().next());
    let (other, wins) = if clear.as_ref().is_some_and(|(pin, _)| pin == related) {
        (preset, winner == Some('H'))
    } else {
        assert!(preset.as_ref().is_some_and(|(pin, _)| pin == related), "{related} is neither the clear nor the preset");
        (clear, winner == Some('L'))
    };
    let others: Vec<String> =
        cell.children("pin").filter(|p| p.attribute("direction") == Some("input") && p.args[0] != related).map(|p| p.args[0].clone()).collect();
    let mut states = Vec::new();
    for bits in 0..1u32 << others.len() {
        let state: Levels = others.iter().enumerate().map(|(i, name)| (name.clone(), bits >> i & 1 == 1)).collect();
        let asserted = other.as_ref().is_some_and(|(pin, level)| state[pin] == *level);
        if !(asserted && wins) {
            states.push((state, asserted));
        }
    }
    states
}

#[test]
fn moving_states_follow_the_winner() {
    let text = "library (x) { cell (c) { ff (IQ, IQN) { clear : \"!R\"; preset : \"!S\"; clear_preset_var1 : H; }
        pin (C) { direction : input; } pin (R) { direction : input; } pin (S) { direction : input; } } }";
    let library = liberty::read(text).unwrap();
    let cell = library.children("cell").next().unwrap();
    // the preset wins: the clear moves Q only with S high, the preset in
    // every state, and S rising under R low hands Q to the clear
    assert_eq!(moving_states(cell, "R").len(), 2);
    assert!(moving_states(cell, "R").iter().all(|(s, released)| s["S"] && !released));
    assert_eq!(moving_states(cell, "S").len(), 4);
    assert!(moving_states(cell, "S").iter().all(|(s, released)| *released == !s["R"]));
    let library = liberty::read(&text.replace("clear_preset_var1 : H", "clear_preset_var1 : L")).unwrap();
    let cell = library.children("cell").next().unwrap();
    assert_eq!(moving_states(cell, "R").len(), 4);
    assert!(moving_states(cell, "R").iter().all(|(s, released)| *released == !s["S"]));
    assert_eq!(moving_states(cell, "S").len(), 2);
    assert!(moving_states(cell, "S").iter().all(|(s, released)| s["R"] && !released));
    let library = liberty::read(&text.replace("preset : \"!S\"; clear_preset_var1 : H;", "")).unwrap();
    assert_eq!(moving_states(library.children("cell").next().unwrap(), "R").len(), 4);
}

// a clear or preset arc carries its energy on the output it moves, one group
// for each state of the other inputs in which the arc moves the output (with
// both asynchronous pins asserted the winner holds it): the edge of the
// related pin that moves the output is a table over slew and load, and so is
// the other edge where releasing the winner hands the output to the other
// pin; elsewhere the other edge is a scalar 0
#[test]
fn clear_and_preset_arcs_carry_internal_power() {
    let mut checked = 0;
    for (path, library) in libraries() {
        for cell in library.children("cell") {
            for pin in cell.children("pin") {
                let name = &pin.args[0];
                for timing in pin.children("timing").filter(|t| matches!(t.attribute("timing_type"), Some("clear" | "preset"))) {
                    let related = timing.attribute("related_pin").unwrap();
                    let moved = if timing.children("cell_fall").next().is_some() { "fall_power" } else { "rise_power" };
                    let other = if moved == "fall_power" { "rise_power" } else { "fall_power" };
                    let groups: Vec<_> = pin.children("internal_power").filter(|g| g.attribute("related_pin") == Some(related)).collect();
                    let expected = moving_states(cell, related);
                    let when_of = |g: &Group| levels(g.attribute("when").unwrap_or_else(|| panic!("{} {name}: a group without when", path.display())));
                    let mut written: Vec<Levels> = groups.iter().map(|g| when_of(g)).collect();
                    let mut states: Vec<Levels> = expected.iter().map(|(s, _)| s.clone()).collect();
                    states.sort();
                    written.sort();
                    assert_eq!(written, states, "{} {name}: the states of the internal_power groups from {related}", path.display());
                    for power in groups {
                        let table = power.children(moved).next().unwrap_or_else(|| panic!("{} {name}: no {moved}", path.display()));
                        let template = library
                            .groups
                            .iter()
                            .find(|g| g.kind == "power_lut_template" && g.args == table.args)
                            .unwrap_or_else(|| panic!("{} {name}: template {:?}", path.display(), table.args));
                        assert_eq!(template.attribute("variable_1"), Some("input_transition_time"));
                        assert_eq!(template.attribute("variable_2"), Some("total_output_net_capacitance"));
                        let values = table.table().unwrap();
                        assert!(values.values.iter().flatten().all(|v| v.is_finite() && *v > 0.0), "{} {name} {moved}", path.display());
                        let released = expected.iter().find(|(s, _)| *s == when_of(power)).map(|(_, r)| *r).unwrap();
                        let found = power.children(other).next().unwrap_or_else(|| panic!("{} {name}: no {other}", path.display()));
                        if released {
                            let values = found.table().unwrap();
                            assert!(values.values.iter().flatten().all(|v| v.is_finite() && *v > 0.0), "{} {name} {other}", path.display());
                        } else {
                            assert_eq!(found.args, ["scalar"], "{} {name} {other}", path.display());
                            assert_eq!(found.complex("values").unwrap(), ["0"], "{} {name} {other}", path.display());
                        }
                        checked += 1;
                    }
                }
            }
        }
    }
    assert!(checked > 0, "no clear or preset arc");
}
