use anyhow::{anyhow, bail, Result};
use nejit::description::{self, Description};
use nejit::kit::Kit;
use nejit::liberty::{self, Group};
use std::path::Path;

const KIT_LIBRARY: &str = "sg13g2_stdcell_slow_1p08V_125C.lib";
const DELAY_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// The one load index, in pF, of every delay and transition table of `cell`.
fn kit_index(library: &Group, cell: &str) -> Result<Vec<f64>> {
    let group = library.children("cell").find(|c| c.args.first().map(String::as_str) == Some(cell)).ok_or_else(|| anyhow!("{cell} is not in the kit's library"))?;
    let mut found: Option<Vec<f64>> = None;
    for pin in group.children("pin") {
        for timing in pin.children("timing") {
            for name in DELAY_TABLES {
                for table in timing.children(name) {
                    let index = table.table()?.index_2;
                    match &found {
                        None => found = Some(index),
                        Some(first) if *first != index => bail!("{cell} {} {name}: load index {index:?} against {first:?}", pin.args[0]),
                        Some(_) => {}
                    }
                }
            }
        }
    }
    found.ok_or_else(|| anyhow!("{cell} has no delay table in the kit's library"))
}

/// The description's load positions against the kit's index, value for value.
fn holds_kit_index(library: &Group, description: &Description) -> Result<()> {
    let index = kit_index(library, &description.name)?;
    let loads = description::farads(&index)?;
    if loads != description.loads {
        let picofarads: Vec<f64> = description.loads.iter().map(|c| c * 1e12).collect();
        bail!("{}: the description's loads {picofarads:?} pF, the kit's index {index:?} pF", description.name);
    }
    Ok(())
}

// every described cell starts on the load positions of its own kit index
#[test]
fn each_description_holds_the_kit_load_index_of_its_cell() {
    let kit = Kit::from_env().expect("kit");
    let path = kit.liberty(KIT_LIBRARY);
    let library = liberty::read_file(&path).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let ports = kit.subcircuits().expect("kit netlist");
    let cells = description::known(root).expect("cell descriptions");
    assert_eq!(cells.len(), 6, "{cells:?}");
    for cell in &cells {
        let described = Description::load(root, cell, &ports).unwrap_or_else(|e| panic!("{e:#}"));
        holds_kit_index(&library, &described).unwrap_or_else(|e| panic!("{e:#}"));
        println!("{cell}: {:?} pF", kit_index(&library, cell).unwrap());
    }
}

const FLOP: &str = r#"
kind = "flip-flop"
loads = [0.001, 0.0468, 0.6]
pins = [
  { name = "Q", role = "output", function = "IQ" },
  { name = "CLK", role = "clock", sense = "rising" },
  { name = "D", role = "data" },
  { name = "VDD", role = "power" },
  { name = "VSS", role = "ground" },
]
[function]
clocked_on = "CLK"
next_state = "D"
"#;

fn kit_text(first: &str, second: &str) -> String {
    let table = |name: &str, index: &str| format!("        {name} (t) {{\n          index_1 (\"0.1, 0.2\");\n          index_2 (\"{index}\");\n          values (\"1, 2, 3\", \"4, 5, 6\");\n        }}\n");
    format!(
        "library (kit) {{\n  cell (f) {{\n    pin (Q) {{\n      timing () {{\n        related_pin : \"CLK\";\n{}{}      }}\n    }}\n  }}\n}}\n",
        table("cell_rise", first),
        table("rise_transition", second)
    )
}

// the planted cases: another index, two indexes in one cell, and a cell
// that the kit lacks or that has no delay table there
#[test]
fn another_or_a_missing_kit_index_fails() {
    let ports: Vec<String> = ["Q", "CLK", "D", "VDD", "VSS"].map(String::from).to_vec();
    let described = Description::parse("f", FLOP, &ports).unwrap();
    let same = "0.001, 0.0468, 0.6";
    holds_kit_index(&liberty::read(&kit_text(same, same)).unwrap(), &described).unwrap();
    for (first, second) in [("0.001, 0.0234, 0.3", "0.001, 0.0234, 0.3"), ("0.001, 0.0468, 0.60001", "0.001, 0.0468, 0.60001"), (same, "0.001, 0.0234, 0.3"), ("0.001, 0.0234, 0.3", same)] {
        assert!(holds_kit_index(&liberty::read(&kit_text(first, second)).unwrap(), &described).is_err(), "{first} and {second}");
    }
    let other = Description::parse("g", FLOP, &ports).unwrap();
    assert!(holds_kit_index(&liberty::read(&kit_text(same, same)).unwrap(), &other).is_err());
    let bare = liberty::read("library (kit) {\n  cell (f) {\n    pin (Q) {\n      direction : output;\n    }\n  }\n}\n").unwrap();
    assert!(holds_kit_index(&bare, &described).is_err());
}
