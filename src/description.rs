use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "kebab-case")]
pub enum Kind {
    FlipFlop,
    Latch,
    ClockGate,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Role {
    Clock,
    Data,
    ScanData,
    ScanEnable,
    Clear,
    Preset,
    Enable,
    TestEnable,
    Output,
    Power,
    Ground,
}

/// The level or edge at which a pin acts.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Sense {
    Rising,
    High,
    Low,
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pin {
    pub name: String,
    pub role: Role,
    pub sense: Option<Sense>,
    /// Liberty function of an output
    pub function: Option<String>,
}

/// The storage or gating group of the cell, in Liberty's own attribute names.
#[derive(Clone, Debug, Default, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Function {
    pub clocked_on: Option<String>,
    pub next_state: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
    pub enable: Option<String>,
    pub data_in: Option<String>,
    pub clock_gating_integrated_cell: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Description {
    #[serde(skip)]
    pub name: String,
    pub kind: Kind,
    /// load index of the output tables, in F (pF in the file), from the
    /// positions of the kit's own index for the cell
    pub loads: Vec<f64>,
    /// every port, in the order of the kit netlist
    pub pins: Vec<Pin>,
    pub function: Function,
}

/// A load index in pF, checked and scaled to F. Each value goes through its
/// shortest decimal text, so that 0.0234 pF becomes the same double as the
/// literal 0.0234e-12 and the decks and their cache keys keep their text.
pub fn farads(picofarads: &[f64]) -> Result<Vec<f64>> {
    if picofarads.len() < 2 {
        bail!("the load index needs at least two loads, found {}", picofarads.len());
    }
    if let Some(bad) = picofarads.iter().find(|c| !c.is_finite() || **c <= 0.0) {
        bail!("load {bad} pF of the index is not a positive number");
    }
    if let Some(pair) = picofarads.windows(2).find(|pair| pair[1] <= pair[0]) {
        bail!("the load index does not rise at {} pF, {} pF", pair[0], pair[1]);
    }
    picofarads.iter().map(|c| format!("{c}e-12").parse::<f64>().map_err(|e| anyhow!("load {c} pF: {e}"))).collect()
}

pub fn path(root: &Path, cell: &str) -> PathBuf {
    root.join("cells").join(format!("{cell}.toml"))
}

/// Cells that have a description under `cells/`, by name.
pub fn known(root: &Path) -> Result<Vec<String>> {
    let folder = root.join("cells");
    let mut names = Vec::new();
    for entry in std::fs::read_dir(&folder).with_context(|| format!("cell folder {}", folder.display()))? {
        let path = entry?.path();
        if path.extension().map(|e| e == "toml").unwrap_or(false) {
            if let Some(stem) = path.file_stem() {
                names.push(stem.to_string_lossy().to_string());
            }
        }
    }
    names.sort();
    Ok(names)
}

impl Description {
    /// Reads `cells/CELL.toml` and checks it against the kit netlist's ports.
    pub fn load(root: &Path, cell: &str, kit_cells: &BTreeMap<String, Vec<String>>) -> Result<Description> {
        let file = path(root, cell);
        let text = std::fs::read_to_string(&file).with_context(|| format!("{cell} has no description {}", file.display()))?;
        let ports = kit_cells.get(cell).ok_or_else(|| anyhow!("{cell} is not in the kit's SPICE netlist"))?;
        Description::parse(cell, &text, ports).with_context(|| format!("description {}", file.display()))
    }

    pub fn parse(cell: &str, text: &str, ports: &[String]) -> Result<Description> {
        let mut description: Description = toml::from_str(text)?;
        description.name = cell.to_string();
        description.loads = farads(&description.loads)?;
        description.check(ports)?;
        Ok(description)
    }

    pub fn first_load(&self) -> f64 {
        self.loads[0]
    }

    /// The middle point of the load index, where the side states are probed.
    pub fn middle_load(&self) -> f64 {
        self.loads[self.loads.len() / 2]
    }

    pub fn last_load(&self) -> f64 {
        self.loads[self.loads.len() - 1]
    }

    fn check(&self, ports: &[String]) -> Result<()> {
        let names: Vec<&str> = self.pins.iter().map(|p| p.name.as_str()).collect();
        if names != ports.iter().map(String::as_str).collect::<Vec<_>>() {
            bail!("pins {} differ from the kit netlist's ports {}", names.join(" "), ports.join(" "));
        }
        for pin in &self.pins {
            let allowed: &[Option<Sense>] = match pin.role {
                Role::Clock => &[Some(Sense::Rising)],
                Role::Clear | Role::Preset | Role::Enable => &[Some(Sense::High), Some(Sense::Low)],
                _ => &[None],
            };
            if !allowed.contains(&pin.sense) {
                bail!("pin {} ({:?}) has sense {:?}", pin.name, pin.role, pin.sense);
            }
            if (pin.role == Role::Output) != pin.function.is_some() {
                bail!("pin {}: an output, and only an output, carries a function", pin.name);
            }
        }
        let count = |role: Role| self.pins.iter().filter(|p| p.role == role).count();
        for role in [Role::Power, Role::Ground] {
            if count(role) != 1 {
                bail!("one {role:?} pin is needed, found {}", count(role));
            }
        }
        if count(Role::Output) == 0 {
            bail!("no output pin");
        }
        let f = &self.function;
        let needs = |present: bool, what: &str| if present { Ok(()) } else { Err(anyhow!("a {:?} needs {what}", self.kind)) };
        let lacks = |present: bool, what: &str| if present { Err(anyhow!("a {:?} has no {what}", self.kind)) } else { Ok(()) };
        match self.kind {
            Kind::FlipFlop => {
                needs(count(Role::Clock) == 1 && count(Role::Data) == 1, "one clock and one data pin")?;
                needs(f.clocked_on.is_some() && f.next_state.is_some(), "clocked_on and next_state")?;
                needs(count(Role::ScanData) == count(Role::ScanEnable), "scan data and scan enable together")?;
                needs(f.clear.is_some() == (count(Role::Clear) == 1), "a clear pin exactly where it has clear")?;
                needs(f.preset.is_some() == (count(Role::Preset) == 1), "a preset pin exactly where it has preset")?;
                lacks(f.enable.is_some() || f.data_in.is_some() || f.clock_gating_integrated_cell.is_some(), "latch or gating attributes")?;
                lacks(count(Role::Enable) + count(Role::TestEnable) > 0, "enable pins")?;
            }
            Kind::Latch => {
                needs(count(Role::Enable) == 1 && count(Role::Data) == 1, "one enable and one data pin")?;
                needs(f.enable.is_some() && f.data_in.is_some(), "enable and data_in")?;
                lacks(f.clocked_on.is_some() || f.next_state.is_some() || f.clock_gating_integrated_cell.is_some(), "flip-flop or gating attributes")?;
                lacks(count(Role::Clock) + count(Role::ScanData) + count(Role::ScanEnable) + count(Role::TestEnable) > 0, "clock or scan pins")?;
            }
            Kind::ClockGate => {
                needs(count(Role::Clock) == 1 && count(Role::Enable) == 1 && count(Role::Output) == 1, "one clock, one enable and one output")?;
                let expected = if count(Role::TestEnable) == 1 { "latch_posedge_precontrol" } else { "latch_posedge" };
                if f.clock_gating_integrated_cell.as_deref() != Some(expected) {
                    bail!("a clock gate with {} test pin is {expected}", count(Role::TestEnable));
                }
                lacks(f.clocked_on.is_some() || f.next_state.is_some() || f.enable.is_some() || f.data_in.is_some(), "flip-flop or latch attributes")?;
                lacks(count(Role::Data) + count(Role::Clear) + count(Role::Preset) + count(Role::ScanData) + count(Role::ScanEnable) > 0, "data, clear, preset or scan pins")?;
            }
        }
        let signals: Vec<&str> = self.pins.iter().filter(|p| p.role != Role::Output).map(|p| p.name.as_str()).collect();
        for (attribute, text) in [("clocked_on", &f.clocked_on), ("next_state", &f.next_state), ("clear", &f.clear), ("preset", &f.preset), ("enable", &f.enable), ("data_in", &f.data_in)] {
            if let Some(text) = text {
                for word in text.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).filter(|w| !w.is_empty()) {
                    if !signals.contains(&word) {
                        bail!("{attribute} \"{text}\" names {word}, which is no input of the cell");
                    }
                }
            }
        }
        Ok(())
    }

    pub fn pin(&self, role: Role) -> Option<&Pin> {
        self.pins.iter().find(|p| p.role == role)
    }

    pub fn has(&self, role: Role) -> bool {
        self.pin(role).is_some()
    }

    /// Inputs in netlist order, as node names of the decks.
    pub fn inputs(&self) -> Vec<String> {
        self.pins
            .iter()
            .filter(|p| !matches!(p.role, Role::Output | Role::Power | Role::Ground))
            .map(|p| p.name.to_lowercase())
            .collect()
    }

    pub fn input_pins(&self) -> Vec<&Pin> {
        self.pins.iter().filter(|p| !matches!(p.role, Role::Output | Role::Power | Role::Ground)).collect()
    }

    pub fn outputs(&self) -> Vec<&Pin> {
        self.pins.iter().filter(|p| p.role == Role::Output).collect()
    }
}

/// The least and the largest load of every description under `cells/`.
#[cfg(test)]
pub fn load_ends() -> Vec<f64> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let mut ends = Vec::new();
    for cell in known(root).unwrap() {
        let text = std::fs::read_to_string(path(root, &cell)).unwrap();
        let value: toml::Table = toml::from_str(&text).unwrap();
        let picofarads: Vec<f64> = value["loads"].as_array().unwrap().iter().map(|c| c.as_float().unwrap()).collect();
        let loads = farads(&picofarads).unwrap();
        ends.extend([loads[0], loads[loads.len() - 1]]);
    }
    ends.sort_by(f64::total_cmp);
    ends.dedup();
    ends
}

#[cfg(test)]
mod tests {
    use super::*;

    const FLOP: &str = r#"
kind = "flip-flop"
loads = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
pins = [
  { name = "Q", role = "output", function = "IQ" },
  { name = "Q_N", role = "output", function = "IQN" },
  { name = "CLK", role = "clock", sense = "rising" },
  { name = "D", role = "data" },
  { name = "RESET_B", role = "clear", sense = "low" },
  { name = "VDD", role = "power" },
  { name = "VSS", role = "ground" },
]
[function]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
"#;

    fn ports(text: &str) -> Vec<String> {
        text.split_whitespace().map(str::to_string).collect()
    }

    #[test]
    fn a_description_in_netlist_order_is_read() {
        let description = Description::parse("f", FLOP, &ports("Q Q_N CLK D RESET_B VDD VSS")).unwrap();
        assert_eq!(description.kind, Kind::FlipFlop);
        assert_eq!(description.inputs(), ["clk", "d", "reset_b"]);
        assert_eq!(description.pin(Role::Clear).unwrap().sense, Some(Sense::Low));
    }

    #[test]
    fn another_pin_order_than_the_netlist_is_an_error() {
        let parsed = Description::parse("f", FLOP, &ports("Q Q_N D CLK RESET_B VDD VSS"));
        assert!(parsed.is_err(), "a description in another pin order than the netlist was accepted");
        let error = parsed.unwrap_err();
        assert!(format!("{error:#}").contains("differ from the kit netlist"), "{error:#}");
        assert!(Description::parse("f", FLOP, &ports("Q Q_N CLK D RESET_B SET_B VDD VSS")).is_err());
    }

    #[test]
    fn an_unknown_kind_or_role_is_an_error() {
        let ports = ports("Q Q_N CLK D RESET_B VDD VSS");
        assert!(Description::parse("f", &FLOP.replace("flip-flop", "register"), &ports).is_err());
        assert!(Description::parse("f", &FLOP.replace("role = \"data\"", "role = \"select\""), &ports).is_err());
        assert!(Description::parse("f", &FLOP.replace("clocked_on", "clocked_at"), &ports).is_err());
        assert!(Description::parse("f", "kind = \"flip-flop\"\npins = [", &ports).is_err());
    }

    #[test]
    fn the_function_must_fit_the_kind_and_the_pins() {
        let ports = ports("Q Q_N CLK D RESET_B VDD VSS");
        // a flop that names a pin it lacks, and one whose clear has no pin
        assert!(Description::parse("f", &FLOP.replace("next_state = \"D\"", "next_state = \"SCD\""), &ports).is_err());
        assert!(Description::parse("f", &FLOP.replace("clear = \"!RESET_B\"", ""), &ports).is_err());
        assert!(Description::parse("f", &FLOP.replace("sense = \"rising\"", "sense = \"low\""), &ports).is_err());
        assert!(Description::parse("f", &FLOP.replace("kind = \"flip-flop\"", "kind = \"latch\""), &ports).is_err());
    }

    #[test]
    fn the_load_index_is_read_in_picofarads() {
        let description = Description::parse("f", FLOP, &ports("Q Q_N CLK D RESET_B VDD VSS")).unwrap();
        let expected = [0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12, 0.108e-12, 0.18e-12, 0.3e-12];
        assert_eq!(description.loads.iter().map(|c| c.to_bits()).collect::<Vec<_>>(), expected.map(f64::to_bits));
        assert_eq!((description.first_load(), description.middle_load(), description.last_load()), (0.001e-12, 0.0648e-12, 0.3e-12));
        let wide = FLOP.replace("0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3", "0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        assert_eq!(Description::parse("f", &wide, &ports("Q Q_N CLK D RESET_B VDD VSS")).unwrap().last_load(), 0.6e-12);
    }

    #[test]
    fn a_garbled_unsorted_empty_or_non_positive_load_index_is_an_error() {
        let ports = ports("Q Q_N CLK D RESET_B VDD VSS");
        let index = "loads = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]";
        for (case, replaced) in [
            ("missing", ""),
            ("garbled", "loads = [0.001, \"0.0234\", 0.039]"),
            ("garbled", "loads = \"0.001 0.0234 0.039\""),
            ("garbled", "loads = [0.001, 0.0234,"),
            ("unsorted", "loads = [0.001, 0.039, 0.0234, 0.0648]"),
            ("unsorted", "loads = [0.3, 0.18, 0.108]"),
            ("repeated", "loads = [0.001, 0.0234, 0.0234, 0.039]"),
            ("empty", "loads = []"),
            ("one load", "loads = [0.3]"),
            ("zero", "loads = [0.0, 0.0234, 0.039]"),
            ("negative", "loads = [-0.001, 0.0234, 0.039]"),
            ("not a number", "loads = [0.001, nan, 0.039]"),
            ("infinite", "loads = [0.001, 0.039, inf]"),
        ] {
            let text = FLOP.replace(index, replaced);
            assert_ne!(text, FLOP);
            assert!(Description::parse("f", &text, &ports).is_err(), "a {case} load index was accepted: {replaced}");
        }
    }
}
