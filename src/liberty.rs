use crate::corner::Corner;
use crate::description::{Description, Kind, Role, Sense};
use crate::kit::{Kit, NOMINAL_LIBERTY};
use crate::library::{Characterised, PowerGroup, TableKind, TimingGroup};
use crate::table::Table;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeSet;
use std::fmt::Write;

/// Header attributes taken over from the shipped typical library.
const SHIPPED: [&str; 12] = [
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "capacitive_load_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_derate_from_library",
];
const SLEW_THRESHOLDS: [&str; 4] = [
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
];

/// Simple `name : value;` attributes of a Liberty header, before the first cell.
pub fn header_attributes(text: &str) -> Vec<(String, String)> {
    let header = text.split("\n  cell (").next().unwrap_or(text);
    let mut out = Vec::new();
    for line in header.lines() {
        let line = line.trim();
        if let Some((name, value)) = line.split_once(" : ") {
            if !name.contains(' ') && value.ends_with(';') {
                out.push((name.to_string(), value.trim_end_matches(';').trim().to_string()));
            }
        } else if let Some(rest) = line.strip_prefix("capacitive_load_unit") {
            out.push(("capacitive_load_unit".into(), rest.trim().trim_end_matches(';').trim().to_string()));
        }
    }
    out
}

/// Units, thresholds and derate as the kit ships them; the values must
/// be the ones the writer's numbers assume.
pub fn shipped_header(kit: &Kit) -> Result<Vec<(String, String)>> {
    let path = kit.liberty(NOMINAL_LIBERTY);
    let text = std::fs::read_to_string(&path).with_context(|| format!("shipped library {} is missing", path.display()))?;
    let attributes = header_attributes(&text);
    let mut out = Vec::new();
    for name in SHIPPED.iter().chain(SLEW_THRESHOLDS.iter()) {
        let value = attributes
            .iter()
            .find(|(n, _)| n == name)
            .map(|(_, v)| v.clone())
            .ok_or_else(|| anyhow!("{name} is missing from the header of {}", path.display()))?;
        out.push((name.to_string(), value));
    }
    let expect = [
        ("time_unit", "\"1ns\""),
        ("voltage_unit", "\"1V\""),
        ("capacitive_load_unit", "(1,pf)"),
        ("leakage_power_unit", "\"1pW\""),
        ("input_threshold_pct_rise", "50"),
        ("output_threshold_pct_rise", "50"),
        ("slew_lower_threshold_pct_rise", "20"),
        ("slew_upper_threshold_pct_rise", "80"),
        ("slew_derate_from_library", "1"),
    ];
    for (name, value) in expect {
        let got = &out.iter().find(|(n, _)| n == name).unwrap().1;
        if got != value {
            bail!("the shipped header gives {name} {got}, which the measurements do not assume ({value})");
        }
    }
    Ok(out)
}

/// Cell area from the kit's LEF.
pub fn lef_area(kit: &Kit, cell: &str) -> Result<f64> {
    let path = kit.root.join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
    let text = std::fs::read_to_string(&path).with_context(|| format!("{} is missing", path.display()))?;
    let start = text.find(&format!("MACRO {cell}\n")).ok_or_else(|| anyhow!("{cell} is not in {}", path.display()))?;
    for line in text[start..].lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"SIZE") && words.len() >= 4 {
            let width: f64 = words[1].parse()?;
            let height: f64 = words[3].parse()?;
            return Ok((width * height * 1e4).round() / 1e4);
        }
        if words.first() == Some(&"END") && words.get(1) == Some(&cell) {
            break;
        }
    }
    bail!("no SIZE for {cell} in {}", path.display())
}

fn ns(values: &[f64]) -> String {
    values.iter().map(|v| format!("{:.6}", v * 1e9)).collect::<Vec<_>>().join(", ")
}

fn pf(values: &[f64]) -> String {
    values.iter().map(|v| format!("{:.6}", v * 1e12)).collect::<Vec<_>>().join(", ")
}

fn rows(table: &Table, scale: f64) -> String {
    table
        .values
        .iter()
        .map(|row| format!("\"{}\"", row.iter().map(|v| format!("{:.6}", v * scale)).collect::<Vec<_>>().join(", ")))
        .collect::<Vec<_>>()
        .join(", \\\n            ")
}

#[derive(Default)]
struct Templates {
    names: BTreeSet<(String, String, String, usize, usize)>,
}

impl Templates {
    fn name(&mut self, family: &str, var_1: &str, var_2: &str, size_1: usize, size_2: usize) -> String {
        self.names.insert((family.into(), var_1.into(), var_2.into(), size_1, size_2));
        if size_2 == 0 {
            format!("{family}_{size_1}")
        } else {
            format!("{family}_{size_1}x{size_2}")
        }
    }

    fn text(&self) -> String {
        let mut out = String::new();
        for (family, var_1, var_2, size_1, size_2) in &self.names {
            let kind = if family.starts_with("power") || family.starts_with("passive") { "power_lut_template" } else { "lu_table_template" };
            let name = if *size_2 == 0 { format!("{family}_{size_1}") } else { format!("{family}_{size_1}x{size_2}") };
            let _ = writeln!(out, "  {kind} ({name}) {{");
            let _ = writeln!(out, "    variable_1 : {var_1};");
            if *size_2 > 0 {
                let _ = writeln!(out, "    variable_2 : {var_2};");
            }
            let _ = writeln!(out, "  }}");
        }
        out
    }
}

fn table_text(out: &mut String, templates: &mut Templates, name: &str, kind: &TableKind, power: bool) {
    match kind {
        TableKind::Delay(table) => {
            let (family, var_1, var_2, scale) = if power {
                ("power", "input_transition_time", "total_output_net_capacitance", 1e12)
            } else {
                ("delay", "input_net_transition", "total_output_net_capacitance", 1e9)
            };
            let template = templates.name(family, var_1, var_2, table.index_1.len(), table.index_2.len());
            let _ = writeln!(out, "        {name} ({template}) {{");
            let _ = writeln!(out, "          index_1 (\"{}\");", ns(&table.index_1));
            let _ = writeln!(out, "          index_2 (\"{}\");", pf(&table.index_2));
            let _ = writeln!(out, "          values ( \\\n            {} \\\n          );", rows(table, scale));
            let _ = writeln!(out, "        }}");
        }
        TableKind::Constraint(table) => {
            let template = templates.name("constraint", "constrained_pin_transition", "related_pin_transition", table.index_1.len(), table.index_2.len());
            let _ = writeln!(out, "        {name} ({template}) {{");
            let _ = writeln!(out, "          index_1 (\"{}\");", ns(&table.index_1));
            let _ = writeln!(out, "          index_2 (\"{}\");", ns(&table.index_2));
            let _ = writeln!(out, "          values ( \\\n            {} \\\n          );", rows(table, 1e9));
            let _ = writeln!(out, "        }}");
        }
        TableKind::Slew1(index, values) => {
            let (family, var, scale) = if power { ("passive", "input_transition_time", 1e12) } else { ("pulse", "constrained_pin_transition", 1e9) };
            let template = templates.name(family, var, "", index.len(), 0);
            let text = values.iter().map(|v| format!("{:.6}", v * scale)).collect::<Vec<_>>().join(", ");
            let _ = writeln!(out, "        {name} ({template}) {{");
            let _ = writeln!(out, "          index_1 (\"{}\");", ns(index));
            let _ = writeln!(out, "          values (\"{text}\");");
            let _ = writeln!(out, "        }}");
        }
        // An input edge that switches an output has its energy on that
        // output's internal_power arc. An edge that cannot occur in the state
        // (RESET_B rising with Q high, as RESET_B low holds Q low) has none.
        TableKind::Zero => {
            let _ = writeln!(out, "        {name} (scalar) {{");
            let _ = writeln!(out, "          values (\"0\");");
            let _ = writeln!(out, "        }}");
        }
    }
}

fn timing_text(out: &mut String, templates: &mut Templates, group: &TimingGroup) {
    let _ = writeln!(out, "      timing () {{");
    let _ = writeln!(out, "        related_pin : \"{}\";", group.related);
    if let Some(kind) = &group.timing_type {
        let _ = writeln!(out, "        timing_type : {kind};");
    }
    if let Some(sense) = &group.sense {
        let _ = writeln!(out, "        timing_sense : {sense};");
    }
    if let Some(when) = &group.when {
        let _ = writeln!(out, "        when : \"{when}\";");
        let _ = writeln!(out, "        sdf_cond : \"{}\";", sdf_cond(when));
    }
    for (name, kind) in &group.tables {
        table_text(out, templates, name, kind, false);
    }
    let _ = writeln!(out, "      }}");
}

/// The SDF condition of a `when` that is a product of pin levels, as
/// `(D * !SCE)` gives `D == 1'b1 && SCE == 1'b0`.
pub fn sdf_cond(when: &str) -> String {
    when.trim_start_matches('(')
        .trim_end_matches(')')
        .split('*')
        .map(|term| {
            let term = term.trim();
            match term.strip_prefix('!') {
                Some(name) => format!("{name} == 1'b0"),
                None => format!("{term} == 1'b1"),
            }
        })
        .collect::<Vec<_>>()
        .join(" && ")
}

fn power_text(out: &mut String, templates: &mut Templates, group: &PowerGroup) {
    let _ = writeln!(out, "      internal_power () {{");
    if let Some(related) = &group.related {
        let _ = writeln!(out, "        related_pin : \"{related}\";");
    }
    if let Some(when) = &group.when {
        let _ = writeln!(out, "        when : \"{when}\";");
    }
    table_text(out, templates, "rise_power", &group.rise, true);
    table_text(out, templates, "fall_power", &group.fall, true);
    let _ = writeln!(out, "      }}");
}

/// Loads an output's tables cover, in F.
#[derive(Debug, PartialEq)]
pub struct LoadLimits {
    pub min: f64,
    pub max: f64,
    /// why max lies below the largest load of the index
    pub reason: Option<String>,
}

/// The least load that every table of `pin` reaches, and the largest. The
/// largest is lowered to where no transition table, at its largest input
/// slew, goes past `slew_limit`, so that the cells it drives stay inside
/// their slew index.
pub fn load_limits(cell: &Characterised, pin: &str, slew_limit: f64) -> Result<LoadLimits> {
    let tables: Vec<(&str, &str, &Table)> = cell
        .timing
        .iter()
        .filter(|g| g.pin == pin)
        .flat_map(|g| {
            g.tables.iter().filter_map(move |(name, kind)| match kind {
                TableKind::Delay(table) => Some((name.as_str(), g.related.as_str(), table)),
                _ => None,
            })
        })
        .collect();
    if tables.is_empty() {
        bail!("output {pin} of {} has no table over the load", cell.name);
    }
    let min = tables.iter().map(|(_, _, t)| t.index_2[0]).fold(f64::MIN, f64::max);
    let top = tables.iter().map(|(_, _, t)| t.index_2[t.index_2.len() - 1]).fold(f64::MAX, f64::min);
    let mut max = top;
    let mut reason = None;
    for (name, related, table) in tables.iter().filter(|(name, _, _)| name.ends_with("transition")) {
        let slew = table.index_1[table.index_1.len() - 1];
        if table.lookup(slew, max) <= slew_limit {
            continue;
        }
        let at = |j: usize| table.lookup(slew, table.index_2[j]);
        let Some(j) = (0..table.index_2.len()).find(|j| at(*j) > slew_limit) else {
            bail!("{name} of {pin} from {related} passes {slew_limit:e} s between its index points");
        };
        if j == 0 || table.index_2[j - 1] < min {
            bail!("{name} of {pin} from {related} passes {:.4} ns at the least load", slew_limit * 1e9);
        }
        let (c0, c1) = (table.index_2[j - 1], table.index_2[j]);
        let crossing = c0 + (slew_limit - at(j - 1)) / (at(j) - at(j - 1)) * (c1 - c0);
        let lowered = (crossing * 1e18).floor() / 1e18;
        max = lowered;
        reason = Some(format!(
            "max_capacitance lowered from {} pF: {name} from {related} reaches {:.4} ns there at the {:.4} ns input slew, the largest slew of the index of the cells it drives",
            picofarads(top),
            slew_limit * 1e9,
            slew * 1e9
        ));
    }
    Ok(LoadLimits { min, max, reason })
}

/// A load in pF with no trailing zeros.
fn picofarads(value: f64) -> String {
    let text = format!("{:.6}", value * 1e12);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

struct PinSpec {
    name: String,
    output: bool,
    extra: Vec<String>,
}

/// Pins with their Liberty attributes, and the storage or gating groups, from the description.
fn cell_pins(description: &Description, cell: &Characterised) -> Result<(Vec<PinSpec>, Vec<String>)> {
    let gate = description.kind == Kind::ClockGate;
    let mut pins = Vec::new();
    for pin in description.input_pins() {
        let extra: Vec<&str> = match (pin.role, description.kind) {
            (Role::Clock, Kind::ClockGate) => vec!["clock : true;", "clock_gate_clock_pin : true;"],
            (Role::Clock, _) => vec!["clock : true;"],
            (Role::Data, Kind::FlipFlop) => vec!["nextstate_type : data;"],
            (Role::ScanData, _) => vec!["nextstate_type : scan_in;"],
            (Role::ScanEnable, _) => vec!["nextstate_type : scan_enable;"],
            (Role::Enable, Kind::ClockGate) => vec!["clock_gate_enable_pin : true;"],
            (Role::Enable, Kind::Latch) => vec!["clock : true;"],
            (Role::TestEnable, _) => vec!["clock_gate_test_pin : true;"],
            _ => vec![],
        };
        pins.push(PinSpec { name: pin.name.clone(), output: false, extra: extra.into_iter().map(str::to_string).collect() });
    }
    for pin in description.outputs() {
        let function = pin.function.as_deref().ok_or_else(|| anyhow!("output {} has no function", pin.name))?;
        let extra = if gate {
            vec!["clock_gate_out_pin : true;".to_string(), format!("state_function : \"{function}\";")]
        } else {
            vec![format!("function : \"{function}\";")]
        };
        pins.push(PinSpec { name: pin.name.clone(), output: true, extra });
    }

    let f = &description.function;
    let quoted = |name: &str, value: &Option<String>| value.as_ref().map(|v| format!("      {name} : \"{v}\";"));
    let mut groups = Vec::new();
    match description.kind {
        Kind::FlipFlop | Kind::Latch => {
            let (kind, attributes) = if description.kind == Kind::FlipFlop {
                ("ff", vec![quoted("clocked_on", &f.clocked_on), quoted("next_state", &f.next_state)])
            } else {
                ("latch", vec![quoted("enable", &f.enable), quoted("data_in", &f.data_in)])
            };
            groups.push(format!("    {kind} (IQ,IQN) {{"));
            groups.extend(attributes.into_iter().flatten());
            groups.extend([quoted("clear", &f.clear), quoted("preset", &f.preset)].into_iter().flatten());
            match (f.clear.is_some() && f.preset.is_some(), cell.clear_preset) {
                (true, Some((first, second))) => {
                    groups.push(format!("      clear_preset_var1 : {first};"));
                    groups.push(format!("      clear_preset_var2 : {second};"));
                }
                (true, None) => bail!("{} has clear and preset but no simulated clear_preset_var", description.name),
                (false, Some(_)) => bail!("{} has clear_preset_var without both clear and preset", description.name),
                (false, None) => {}
            }
            groups.push("    }".into());
        }
        Kind::ClockGate => {
            let clock = description.pin(Role::Clock).ok_or_else(|| anyhow!("no clock pin"))?;
            let enable = description.pin(Role::Enable).ok_or_else(|| anyhow!("no enable pin"))?;
            if clock.sense != Some(Sense::Rising) || enable.sense != Some(Sense::High) {
                bail!("{}: the statetable is written for a rising clock and an active-high enable", description.name);
            }
            let kind = f.clock_gating_integrated_cell.as_deref().ok_or_else(|| anyhow!("no clock_gating_integrated_cell"))?;
            groups.push(format!("    clock_gating_integrated_cell : \"{kind}\";"));
            // the latch is open while CLK is low and takes GATE, or GATE or the test pin
            let rows: Vec<&str> = match description.pin(Role::TestEnable) {
                None => vec!["L L : - : L", "L H : - : H", "H - : - : N"],
                Some(_) => vec!["L L L : - : L", "L H - : - : H", "L - H : - : H", "H - - : - : N"],
            };
            let inputs: Vec<&str> = [Some(clock), Some(enable), description.pin(Role::TestEnable)].into_iter().flatten().map(|p| p.name.as_str()).collect();
            groups.push(format!("    statetable (\"{}\", \"int_GATE\") {{", inputs.join(" ")));
            let last = rows.len() - 1;
            for (index, row) in rows.iter().enumerate() {
                let lead = if index == 0 { "      table : \"" } else { "               " };
                let tail = if index == last { " \";" } else { " ,\\" };
                groups.push(format!("{lead}{row}{tail}"));
            }
            groups.push("    }".into());
            groups.extend(["    pin (int_GATE) {", "      direction : internal;", "      internal_node : \"int_GATE\";", "    }"].map(str::to_string));
        }
    }
    Ok((pins, groups))
}

pub fn write_cell_library(kit: &Kit, corner: &Corner, description: &Description, cell: &Characterised) -> Result<String> {
    if description.name != cell.name {
        bail!("the description of {} was given for {}", description.name, cell.name);
    }
    let header = shipped_header(kit)?;
    let area = lef_area(kit, &cell.name)?;
    let (pins, function) = cell_pins(description, cell)?;
    // every characterised cell's slew index ends at the last starting slew,
    // as refinement only adds points inside it
    let slew_limit = cell.max_slew;
    if !(slew_limit > 0.0) {
        bail!("{} carries no largest input slew", cell.name);
    }
    let mut templates = Templates::default();
    let mut body = String::new();

    let _ = writeln!(body, "  cell ({}) {{", cell.name);
    let _ = writeln!(body, "    area : {area};");
    let _ = writeln!(body, "    pg_pin (VDD) {{\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }}");
    let _ = writeln!(body, "    pg_pin (VSS) {{\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }}");
    for line in &function {
        let _ = writeln!(body, "{line}");
    }
    if cell.leakage.is_empty() {
        bail!("{} has no leakage states", cell.name);
    }
    let mean = cell.leakage.iter().map(|(_, v)| v).sum::<f64>() / cell.leakage.len() as f64;
    let _ = writeln!(body, "    cell_leakage_power : {:.4};", mean * 1e12);
    for (when, value) in &cell.leakage {
        let _ = writeln!(body, "    leakage_power () {{\n      when : \"{when}\";\n      value : {:.4};\n    }}", value * 1e12);
    }
    for pin in &pins {
        let _ = writeln!(body, "    pin ({}) {{", pin.name);
        let _ = writeln!(body, "      direction : {};", if pin.output { "output" } else { "input" });
        let _ = writeln!(body, "      related_power_pin : \"VDD\";\n      related_ground_pin : \"VSS\";");
        for line in &pin.extra {
            let _ = writeln!(body, "      {line}");
        }
        if pin.output {
            let limits = load_limits(cell, &pin.name, slew_limit)?;
            if let Some(reason) = &limits.reason {
                let _ = writeln!(body, "      /* {reason} */");
            }
            let _ = writeln!(body, "      max_capacitance : {};", picofarads(limits.max));
            let _ = writeln!(body, "      min_capacitance : {};", picofarads(limits.min));
        } else {
            let cap = cell.capacitance.get(&pin.name).ok_or_else(|| anyhow!("{} has no capacitance for {}", cell.name, pin.name))?;
            let _ = writeln!(body, "      max_transition : {:.4};", slew_limit * 1e9);
            let _ = writeln!(body, "      capacitance : {:.6};", (cap.rise + cap.fall) / 2.0 * 1e12);
            let _ = writeln!(body, "      rise_capacitance : {:.6};", cap.rise * 1e12);
            let _ = writeln!(body, "      fall_capacitance : {:.6};", cap.fall * 1e12);
        }
        for group in cell.timing.iter().filter(|g| g.pin == pin.name) {
            timing_text(&mut body, &mut templates, group);
        }
        for group in cell.power.iter().filter(|g| g.pin == pin.name) {
            power_text(&mut body, &mut templates, group);
        }
        let _ = writeln!(body, "    }}");
    }
    let _ = writeln!(body, "  }}");

    let mut out = String::new();
    let name = format!("{}_{}", cell.name, corner.name);
    let _ = writeln!(out, "library ({name}) {{");
    let mut comment = format!(
        "written by nejit from its own ngspice runs of the kit's SPICE netlist, corner {} ({} V, {} C), model sections {}",
        corner.name,
        corner.vdd,
        corner.temperature,
        corner.sections()
    );
    if let Some(caveat) = corner.caveat() {
        comment = format!("{comment}; {caveat}");
    }
    let _ = writeln!(out, "  comment : \"{comment}\";");
    for (attribute, value) in &header {
        if attribute == "capacitive_load_unit" {
            let _ = writeln!(out, "  capacitive_load_unit {value};");
        } else {
            let _ = writeln!(out, "  {attribute} : {value};");
        }
    }
    let _ = writeln!(out, "  nom_process : 1;");
    let _ = writeln!(out, "  nom_temperature : {};", corner.temperature);
    let _ = writeln!(out, "  nom_voltage : {};", corner.vdd);
    let _ = writeln!(out, "  voltage_map (VDD, {});", corner.vdd);
    let _ = writeln!(out, "  voltage_map (VSS, 0);");
    let _ = writeln!(out, "  operating_conditions ({}) {{", corner.name);
    let _ = writeln!(out, "    process : 1;\n    temperature : {};\n    voltage : {};\n  }}", corner.temperature, corner.vdd);
    let _ = writeln!(out, "  default_operating_conditions : {};", corner.name);
    out.push_str(&templates.text());
    out.push_str(&body);
    let _ = writeln!(out, "}}");
    Ok(out)
}

/// The table `name` of the timing group of `pin` from `related`.
pub fn find_table<'a>(cell: &'a Group, pin: &str, related: &str, timing_type: Option<&str>, when: Option<&str>, name: &'a str) -> Result<&'a Group> {
    let pin_group = cell
        .children("pin")
        .find(|p| p.args.first().map(String::as_str) == Some(pin))
        .ok_or_else(|| anyhow!("pin {pin} is missing"))?;
    let timing = pin_group
        .children("timing")
        .find(|t| t.attribute("related_pin") == Some(related) && t.attribute("timing_type") == timing_type && t.attribute("when") == when)
        .ok_or_else(|| anyhow!("timing of {pin} from {related} ({}, when {}) is missing", timing_type.unwrap_or("combinational"), when.unwrap_or("-")))?;
    timing.children(name).next().ok_or_else(|| anyhow!("{name} of {pin} from {related} is missing"))
}

/// A Liberty group as read back: `name (args) { ... }`.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    /// simple attributes `name : value;`
    pub attributes: Vec<(String, String)>,
    /// complex attributes `name (a, b);`
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn attribute(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find(|(n, _)| n == name).map(|(_, v)| v.as_str())
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex.iter().find(|(n, _)| n == name).map(|(_, v)| v.as_slice())
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    /// The numbers of a table group as a Table; a one-axis table has index_2 [0, 1]
    /// holding the same row twice. Values that do not fit the index are an error.
    pub fn table(&self) -> Result<Table> {
        let numbers = |name: &str, item: &str| -> Result<Vec<f64>> {
            item.split(',')
                .map(|v| v.trim().parse::<f64>().map_err(|_| anyhow!("{} {name}: {v:?} is not a number", self.kind)))
                .collect()
        };
        let items = |name: &str| self.complex(name).ok_or_else(|| anyhow!("{} has no {name}", self.kind));
        let index = |name: &str| -> Result<Vec<f64>> {
            match items(name)? {
                [item] => numbers(name, item),
                other => bail!("{} {name} holds {} strings, one expected", self.kind, other.len()),
            }
        };
        let index_1 = index("index_1")?;
        let values = items("values")?.iter().map(|item| numbers("values", item)).collect::<Result<Vec<Vec<f64>>>>()?;
        if self.complex("index_2").is_none() {
            if values.len() != 1 || values[0].len() != index_1.len() {
                bail!(
                    "{} is a one-axis table of {} points, but its values hold {} rows of {} numbers",
                    self.kind,
                    index_1.len(),
                    values.len(),
                    values.iter().map(|row| row.len().to_string()).collect::<Vec<_>>().join(", ")
                );
            }
            return Table::new(index_1, vec![0.0, 1.0], values[0].iter().map(|v| vec![*v, *v]).collect());
        }
        let index_2 = index("index_2")?;
        if values.len() != index_1.len() {
            let transposed = values.len() == index_2.len() && values.iter().all(|row| row.len() == index_1.len());
            bail!(
                "{} holds {} rows of values for {} points of index_1{}",
                self.kind,
                values.len(),
                index_1.len(),
                if transposed { ", as if transposed" } else { "" }
            );
        }
        if let Some((row, numbers)) = values.iter().enumerate().find(|(_, row)| row.len() != index_2.len()) {
            bail!("{} row {} holds {} values for {} points of index_2", self.kind, row + 1, numbers.len(), index_2.len());
        }
        Table::new(index_1, index_2, values)
    }
}

#[derive(Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Punct(char),
}

impl std::fmt::Display for Token {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Token::Word(word) => write!(formatter, "{word}"),
            Token::Text(text) => write!(formatter, "\"{text}\""),
            Token::Punct(c) => write!(formatter, "'{c}'"),
        }
    }
}

/// Tokens of a Liberty text, each with the line it starts on.
struct Tokens {
    list: Vec<Token>,
    lines: Vec<usize>,
    end_line: usize,
}

impl Tokens {
    fn get(&self, position: usize) -> Option<&Token> {
        self.list.get(position)
    }

    fn line(&self, position: usize) -> usize {
        self.lines.get(position).copied().unwrap_or(self.end_line)
    }

    /// The token at `position` for an error, with its line.
    fn found(&self, position: usize) -> String {
        match self.get(position) {
            Some(token) => format!("{token} at line {}", self.line(position)),
            None => "the end of the file".to_string(),
        }
    }
}

fn line_at(text: &str, offset: usize) -> usize {
    text.as_bytes()[..offset].iter().filter(|byte| **byte == b'\n').count() + 1
}

fn tokens(text: &str) -> Result<Tokens> {
    if let Some(offset) = text.find(|c: char| !c.is_ascii()) {
        bail!("line {}: the Liberty text is not ASCII", line_at(text, offset));
    }
    let bytes = text.as_bytes();
    let mut out = Tokens { list: Vec::new(), lines: Vec::new(), end_line: line_at(text, text.len()) };
    let mut line = 1;
    let mut i = 0;
    while i < bytes.len() {
        let c = bytes[i] as char;
        let start = i;
        if c.is_ascii_whitespace() || c == '\\' {
            i += 1;
        } else if text[i..].starts_with("/*") {
            let end = text[i..].find("*/").ok_or_else(|| anyhow!("line {line}: unclosed comment"))?;
            i += end + 2;
        } else if c == '"' {
            let end = text[i + 1..].find('"').ok_or_else(|| anyhow!("line {line}: unclosed string"))?;
            out.list.push(Token::Text(text[i + 1..i + 1 + end].chars().filter(|c| *c != '\\' && *c != '\n').collect()));
            out.lines.push(line);
            i += end + 2;
        } else if "(){}:;,".contains(c) {
            out.list.push(Token::Punct(c));
            out.lines.push(line);
            i += 1;
        } else {
            let end = text[i..].find(|c: char| c.is_ascii_whitespace() || "(){}:;,\"".contains(c)).map(|e| i + e).unwrap_or(text.len());
            out.list.push(Token::Word(text[i..end].to_string()));
            out.lines.push(line);
            i = end;
        }
        line += bytes[start..i].iter().filter(|byte| **byte == b'\n').count();
    }
    Ok(out)
}

/// Reads a Liberty file into its top group. Anything that does not fit the
/// grammar is an error, and names its line.
pub fn read_file(path: &std::path::Path) -> Result<Group> {
    let text = crate::input::read_text(path, "Liberty file")?;
    read(&text).with_context(|| format!("reading {}", path.display()))
}

pub fn read(text: &str) -> Result<Group> {
    let tokens = tokens(text)?;
    let mut position = 0;
    let group = read_statement(&tokens, &mut position)?.ok_or_else(|| anyhow!("no library group"))?;
    if position != tokens.list.len() {
        bail!("line {}: text after the library group", tokens.line(position));
    }
    match group {
        Statement::Group(group) => Ok(group),
        _ => bail!("line 1: the file does not start with a group"),
    }
}

enum Statement {
    Group(Group),
    Simple(String, String),
    Complex(String, Vec<String>),
}

fn value(token: &Token) -> Option<String> {
    match token {
        Token::Word(word) => Some(word.clone()),
        Token::Text(text) => Some(text.clone()),
        Token::Punct(_) => None,
    }
}

fn read_statement(tokens: &Tokens, position: &mut usize) -> Result<Option<Statement>> {
    let Some(first) = tokens.get(*position) else { return Ok(None) };
    let line = tokens.line(*position);
    let name = match first {
        Token::Word(word) => word.clone(),
        _ => bail!("line {line}: expected a name, found {}", tokens.found(*position)),
    };
    *position += 1;
    match tokens.get(*position) {
        Some(Token::Punct(':')) => {
            *position += 1;
            let mut parts = Vec::new();
            while let Some(token) = tokens.get(*position) {
                if *token == Token::Punct(';') {
                    break;
                }
                match value(token) {
                    Some(part) => parts.push(part),
                    None => bail!("line {line}: attribute {name} does not end with ; (found {})", tokens.found(*position)),
                }
                *position += 1;
            }
            if tokens.get(*position) != Some(&Token::Punct(';')) {
                bail!("line {line}: attribute {name} does not end with ;");
            }
            *position += 1;
            Ok(Some(Statement::Simple(name, parts.join(" "))))
        }
        Some(Token::Punct('(')) => {
            *position += 1;
            let mut args = Vec::new();
            loop {
                match tokens.get(*position) {
                    Some(Token::Punct(')')) => {
                        *position += 1;
                        break;
                    }
                    Some(Token::Punct(',')) => *position += 1,
                    Some(token) => match value(token) {
                        Some(arg) => {
                            args.push(arg);
                            *position += 1;
                        }
                        None => bail!("line {line}: {name} ( is not closed (found {})", tokens.found(*position)),
                    },
                    None => bail!("line {line}: {name} ( is not closed"),
                }
            }
            match tokens.get(*position) {
                Some(Token::Punct(';')) => {
                    *position += 1;
                    Ok(Some(Statement::Complex(name, args)))
                }
                Some(Token::Punct('{')) => {
                    *position += 1;
                    let mut group = Group { kind: name, args, ..Default::default() };
                    loop {
                        if tokens.get(*position) == Some(&Token::Punct('}')) {
                            *position += 1;
                            break;
                        }
                        match read_statement(tokens, position)? {
                            Some(Statement::Group(child)) => group.groups.push(child),
                            Some(Statement::Simple(n, v)) => group.attributes.push((n, v)),
                            Some(Statement::Complex(n, v)) => group.complex.push((n, v)),
                            None => bail!("line {line}: group {} is not closed", group.kind),
                        }
                    }
                    Ok(Some(Statement::Group(group)))
                }
                _ => bail!("line {line}: {name} (...) followed by {}", tokens.found(*position)),
            }
        }
        _ => bail!("line {line}: {name} followed by {}", tokens.found(*position)),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "library (x) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1,pf);\n  cell (c) {\n    pin (Q) {\n      timing () {\n        related_pin : \"CLK\";\n        cell_rise (t) {\n          index_1 (\"0.1, 0.2\");\n          index_2 (\"0.001, 0.01\");\n          values ( \\\n            \"1, 2\", \\\n            \"3, 4\" \\\n          );\n        }\n      }\n    }\n  }\n}\n";

    #[test]
    fn tables_are_read_back() {
        let library = read(SAMPLE).unwrap();
        assert_eq!(library.attribute("time_unit"), Some("1ns"));
        let cell = library.children("cell").next().unwrap();
        let pin = cell.children("pin").next().unwrap();
        let timing = pin.children("timing").next().unwrap();
        assert_eq!(timing.attribute("related_pin"), Some("CLK"));
        let table = timing.children("cell_rise").next().unwrap().table().unwrap();
        assert_eq!(table.values, vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
        assert_eq!(table.index_2, vec![0.001, 0.01]);
    }

    #[test]
    fn errors_name_the_line() {
        let error = |text: &str| read(text).unwrap_err().to_string();
        assert_eq!(error(&SAMPLE.replace("related_pin : \"CLK\";", "related_pin : \"CLK\"")), "line 7: attribute related_pin does not end with ; (found '(' at line 8)");
        assert_eq!(error(&SAMPLE[..SAMPLE.len() - 3]), "line 1: group library is not closed");
        assert_eq!(error(&SAMPLE.replace("cell (c)", "cell (c")), "line 4: cell ( is not closed (found '{' at line 4)");
        assert_eq!(error(&SAMPLE.replace("pin (Q) {", "pin (Q) ;;")), "line 5: expected a name, found ';' at line 5");
        assert_eq!(error(&SAMPLE.replace("time_unit", "/* time_unit")), "line 2: unclosed comment");
        assert_eq!(error(&format!("{SAMPLE}x")), "line 20: text after the library group");
        assert_eq!(error(&SAMPLE.replace("CLK", "CLK\u{e9}")), "line 7: the Liberty text is not ASCII");
    }

    #[test]
    fn garbled_liberty_fails() {
        assert!(read(&SAMPLE.replace("related_pin : \"CLK\";", "related_pin : \"CLK\"")).is_err());
        assert!(read(&SAMPLE[..SAMPLE.len() - 3]).is_err());
        let library = read(&SAMPLE.replace("\"3, 4\"", "\"3, x\"")).unwrap();
        let cell = library.children("cell").next().unwrap();
        let timing = cell.children("pin").next().unwrap().children("timing").next().unwrap();
        assert!(timing.children("cell_rise").next().unwrap().table().is_err());
    }

    fn table_of(body: &str) -> Result<Table> {
        let library = read(&format!("library (x) {{\n  cell (c) {{\n    t (n) {{\n{body}\n    }}\n  }}\n}}\n")).unwrap();
        let table = library.children("cell").next().unwrap().children("t").next().unwrap().table();
        table
    }

    #[test]
    fn a_one_axis_table_needs_one_row_of_its_index_length() {
        let fits = table_of("index_1 (\"0.1, 0.2, 0.3, 0.4\");\nvalues (\"1, 2, 3, 4\");").unwrap();
        assert_eq!(fits.index_1, vec![0.1, 0.2, 0.3, 0.4]);
        assert_eq!(fits.values, vec![vec![1.0, 1.0], vec![2.0, 2.0], vec![3.0, 3.0], vec![4.0, 4.0]]);
        // two rows that happen to hold four numbers in all
        assert!(table_of("index_1 (\"0.1, 0.2, 0.3, 0.4\");\nvalues (\"1, 2\", \"3, 4\");").is_err());
        assert!(table_of("index_1 (\"0.1, 0.2, 0.3, 0.4\");\nvalues (\"1, 2, 3\");").is_err());
        assert!(table_of("index_1 (\"0.1, 0.2, 0.3, 0.4\");\nvalues (\"1, 2, 3, 4, 5\");").is_err());
        assert!(table_of("index_1 (\"0.1, 0.2\", \"0.3, 0.4\");\nvalues (\"1, 2, 3, 4\");").is_err());
        assert!(table_of("index_1 (\"0.1, 0.2, 0.3, 0.4\");").is_err());
    }

    #[test]
    fn a_two_axis_table_needs_a_row_for_each_point_of_index_1() {
        let index = "index_1 (\"0.1, 0.2, 0.3\");\nindex_2 (\"0.001, 0.01\");\n";
        let fits = table_of(&format!("{index}values (\"1, 2\", \"3, 4\", \"5, 6\");")).unwrap();
        assert_eq!(fits.values, vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]]);
        assert_eq!(fits.index_2, vec![0.001, 0.01]);
        // a row short, a row long, a row missing, a row too many
        assert!(table_of(&format!("{index}values (\"1, 2\", \"3\", \"5, 6\");")).is_err());
        assert!(table_of(&format!("{index}values (\"1, 2\", \"3, 4, 7\", \"5, 6\");")).is_err());
        assert!(table_of(&format!("{index}values (\"1, 2\", \"3, 4\");")).is_err());
        assert!(table_of(&format!("{index}values (\"1, 2\", \"3, 4\", \"5, 6\", \"7, 8\");")).is_err());
        // the same six numbers laid out along index_2
        let transposed = table_of(&format!("{index}values (\"1, 3, 5\", \"2, 4, 6\");")).unwrap_err();
        assert!(transposed.to_string().contains("transposed"), "{transposed}");
        assert!(table_of("index_1 (\"0.1, 0.2, 0.3\");\nindex_2 (\"0.001\", \"0.01\");\nvalues (\"1, 2\", \"3, 4\", \"5, 6\");").is_err());
    }

    // an edge that is not measured is a scalar 0 under the predefined
    // scalar template, which the library does not declare
    #[test]
    fn an_edge_that_is_not_measured_is_written_as_a_scalar_zero() {
        let group = PowerGroup {
            pin: "CLK".into(),
            related: None,
            when: Some("(D * RESET_B * !Q * Q_N)".into()),
            rise: TableKind::Zero,
            fall: TableKind::Slew1(vec![0.1e-9, 0.5e-9, 2.5e-9], vec![1e-15, 2e-15, 3e-15]),
        };
        let mut templates = Templates::default();
        let mut text = String::new();
        power_text(&mut text, &mut templates, &group);
        assert!(text.contains("        rise_power (scalar) {\n          values (\"0\");\n        }\n"), "{text}");
        assert!(text.contains("        fall_power (passive_3) {"), "{text}");
        assert!(!templates.text().contains("scalar"));
        assert_eq!(templates.text().matches("power_lut_template").count(), 1);

        let library = read(&format!("library (x) {{\n  cell (c) {{\n    pin (CLK) {{\n{text}    }}\n  }}\n}}\n")).unwrap();
        let power = library.children("cell").next().unwrap().children("pin").next().unwrap().children("internal_power").next().unwrap();
        assert_eq!(power.attribute("when"), Some("(D * RESET_B * !Q * Q_N)"));
        let rise = power.children("rise_power").next().unwrap();
        assert_eq!(rise.args, ["scalar"]);
        assert_eq!(rise.complex("values").unwrap(), ["0"]);
        assert_eq!(power.children("fall_power").next().unwrap().table().unwrap().values[2][0], 0.003);
    }

    fn transition(name: &str, last_row: [f64; 3]) -> TimingGroup {
        let table = Table::new(vec![0.1e-9, 2.5074e-9], vec![0.001e-12, 0.1e-12, 0.3e-12], vec![vec![0.1e-9, 0.5e-9, 1.0e-9], last_row.to_vec()]).unwrap();
        TimingGroup {
            pin: "Q".into(),
            related: "CLK".into(),
            timing_type: Some("rising_edge".into()),
            sense: None,
            when: None,
            tables: vec![(name.into(), TableKind::Delay(table))],
        }
    }

    fn cell_with(groups: Vec<TimingGroup>) -> Characterised {
        Characterised { name: "c".into(), timing: groups, ..Default::default() }
    }

    #[test]
    fn a_transition_within_the_index_keeps_the_largest_load() {
        let limits = load_limits(&cell_with(vec![transition("rise_transition", [0.2e-9, 1.0e-9, 2.5074e-9])]), "Q", 2.5074e-9).unwrap();
        assert_eq!(limits, LoadLimits { min: 0.001e-12, max: 0.3e-12, reason: None });
        assert_eq!(picofarads(limits.max), "0.3");
        assert_eq!(picofarads(limits.min), "0.001");
    }

    #[test]
    fn a_transition_just_past_the_index_lowers_the_largest_load() {
        let limit = 2.5074e-9;
        let past = transition("rise_transition", [0.2e-9, 1.0e-9, 2.5075e-9]);
        let limits = load_limits(&cell_with(vec![past.clone()]), "Q", limit).unwrap();
        assert!(limits.max < 0.3e-12 && limits.max > 0.2999e-12, "{}", limits.max);
        assert!(limits.reason.unwrap().contains("rise_transition from CLK"));
        let TableKind::Delay(table) = &past.tables[0].1 else { panic!() };
        assert!(table.lookup(2.5074e-9, limits.max) <= limit);
        assert!(table.lookup(2.5074e-9, limits.max + 2e-18) > limit);

        // the table that reaches the limit at the least load sets it, in either order
        let steeper = transition("fall_transition", [0.2e-9, 2.0e-9, 4.0e-9]);
        for order in [vec![past.clone(), steeper.clone()], vec![steeper.clone(), past.clone()]] {
            let limits = load_limits(&cell_with(order), "Q", limit).unwrap();
            assert!((limits.max - 0.1507e-12).abs() < 0.0001e-12, "{}", limits.max);
            assert!(limits.reason.unwrap().contains("fall_transition"));
        }
    }

    // a drive with a 0.6 pF index keeps its own last load, or is lowered from it
    #[test]
    fn the_largest_load_is_the_cell_own_last_load() {
        let limit = 2.5074e-9;
        let wide = |last: f64| {
            let loads = vec![0.001e-12, 0.0468e-12, 0.078e-12, 0.1296e-12, 0.216e-12, 0.36e-12, 0.6e-12];
            let rows = vec![vec![0.05e-9, 0.2e-9, 0.3e-9, 0.45e-9, 0.7e-9, 1.1e-9, 1.8e-9], vec![0.3e-9, 0.5e-9, 0.65e-9, 0.9e-9, 1.3e-9, 1.9e-9, last]];
            let table = Table::new(vec![0.1e-9, limit], loads, rows).unwrap();
            TimingGroup { tables: vec![("rise_transition".into(), TableKind::Delay(table))], ..transition("rise_transition", [0.0; 3]) }
        };
        let within = load_limits(&cell_with(vec![wide(limit - 0.0001e-9)]), "Q", limit).unwrap();
        assert_eq!(within, LoadLimits { min: 0.001e-12, max: 0.6e-12, reason: None });
        assert_eq!(picofarads(within.max), "0.6");
        let at = load_limits(&cell_with(vec![wide(limit)]), "Q", limit).unwrap();
        assert_eq!(at.max, 0.6e-12);

        let past = wide(limit + 0.0001e-9);
        let lowered = load_limits(&cell_with(vec![past.clone()]), "Q", limit).unwrap();
        assert!(lowered.max < 0.6e-12 && lowered.max > 0.5999e-12, "{}", lowered.max);
        assert!(lowered.reason.unwrap().starts_with("max_capacitance lowered from 0.6 pF: rise_transition from CLK reaches 2.5074 ns"));
        let TableKind::Delay(table) = &past.tables[0].1 else { panic!() };
        assert!(table.lookup(limit, lowered.max) <= limit);
        assert!(table.lookup(limit, lowered.max + 2e-18) > limit);
    }

    #[test]
    fn a_transition_past_the_index_at_the_least_load_is_an_error() {
        assert!(load_limits(&cell_with(vec![transition("rise_transition", [2.6e-9, 3.0e-9, 4.0e-9])]), "Q", 2.5074e-9).is_err());
        assert!(load_limits(&cell_with(vec![]), "Q", 2.5074e-9).is_err());
    }

    #[test]
    fn the_nominal_header_is_not_taken_for_another_voltage() {
        let attributes = header_attributes("library (x) {\n  nom_voltage : 1.2;\n  time_unit : \"1ns\";\n  cell (a) {\n");
        assert!(attributes.contains(&("time_unit".to_string(), "\"1ns\"".to_string())));
    }

    fn described(cell: &str, ports: &str) -> Description {
        let text = std::fs::read_to_string(format!("{}/cells/{cell}.toml", env!("CARGO_MANIFEST_DIR"))).unwrap();
        let ports: Vec<String> = ports.split(' ').map(str::to_string).collect();
        Description::parse(cell, &text, &ports).unwrap()
    }

    // the plain flip-flop and clock gate keep the groups they were written with before descriptions
    #[test]
    fn groups_and_pins_follow_the_description() {
        let empty = Characterised::default();
        let (pins, groups) = cell_pins(&described("sg13g2_dfrbp_1", "Q Q_N CLK D RESET_B VDD VSS"), &empty).unwrap();
        assert_eq!(groups, ["    ff (IQ,IQN) {", "      clocked_on : \"CLK\";", "      next_state : \"D\";", "      clear : \"!RESET_B\";", "    }"]);
        let names: Vec<&str> = pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["CLK", "D", "RESET_B", "Q", "Q_N"]);
        assert_eq!(pins[1].extra, ["nextstate_type : data;"]);

        let (pins, groups) = cell_pins(&described("sg13g2_lgcp_1", "GCLK CLK GATE VDD VSS"), &empty).unwrap();
        let text = groups.join("\n");
        assert!(text.contains("    clock_gating_integrated_cell : \"latch_posedge\";\n    statetable (\"CLK GATE\", \"int_GATE\") {\n      table : \"L L : - : L ,\\\n               L H : - : H ,\\\n               H - : - : N \";\n    }"), "{text}");
        assert_eq!(pins[2].extra, ["clock_gate_out_pin : true;", "state_function : \"CLK * int_GATE\";"]);

        let (pins, groups) = cell_pins(&described("sg13g2_slgcp_1", "GCLK CLK GATE SCE VDD VSS"), &empty).unwrap();
        let text = groups.join("\n");
        assert!(text.contains("latch_posedge_precontrol"), "{text}");
        assert!(text.contains("statetable (\"CLK GATE SCE\", \"int_GATE\")"), "{text}");
        assert!(text.contains("L - H : - : H"), "{text}");
        assert_eq!(pins.iter().find(|p| p.name == "SCE").unwrap().extra, ["clock_gate_test_pin : true;"]);

        let (_, groups) = cell_pins(&described("sg13g2_dlhq_1", "Q D GATE VDD VSS"), &empty).unwrap();
        assert_eq!(groups, ["    latch (IQ,IQN) {", "      enable : \"GATE\";", "      data_in : \"D\";", "    }"]);
    }

    #[test]
    fn clear_and_preset_need_the_simulated_pair() {
        let description = described("sg13g2_sdfbbp_1", "Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS");
        assert!(cell_pins(&description, &Characterised::default()).is_err());
        let cell = Characterised { clear_preset: Some(('H', 'L')), ..Default::default() };
        let (pins, groups) = cell_pins(&description, &cell).unwrap();
        assert!(groups.contains(&"      clear_preset_var1 : H;".to_string()));
        assert!(groups.contains(&"      clear_preset_var2 : L;".to_string()));
        assert!(groups.contains(&"      next_state : \"(D * !SCE) + (SCD * SCE)\";".to_string()));
        assert_eq!(pins.iter().find(|p| p.name == "SCE").unwrap().extra, ["nextstate_type : scan_enable;"]);
        // a pair on a cell without both is as wrong as none on one with both
        assert!(cell_pins(&described("sg13g2_dfrbp_1", "Q Q_N CLK D RESET_B VDD VSS"), &cell).is_err());
    }

    #[test]
    fn sdf_conditions_name_each_level() {
        assert_eq!(sdf_cond("!SCE"), "SCE == 1'b0");
        assert_eq!(sdf_cond("SCE"), "SCE == 1'b1");
        assert_eq!(sdf_cond("(D * !SCD)"), "D == 1'b1 && SCD == 1'b0");
    }
}
