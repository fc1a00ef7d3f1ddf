use crate::liberty::Group;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeSet;
use std::fmt::Write;

/// A cell's behaviour as its Liberty groups state it, written as a Verilog module.
#[derive(Clone, Debug, PartialEq)]
pub struct CellModel {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub verilog: String,
}

/// Every cell of a library. A cell whose groups can't be read as behaviour is an error.
pub fn models(library: &Group) -> Result<Vec<CellModel>> {
    library
        .children("cell")
        .map(|cell| {
            let name = cell.args.first().cloned().unwrap_or_default();
            model(cell).with_context(|| format!("behaviour of {name}"))
        })
        .collect()
}

pub fn model(cell: &Group) -> Result<CellModel> {
    let name = cell.args.first().ok_or_else(|| anyhow!("cell group without a name"))?.clone();
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    let mut internal = Vec::new();
    for pin in cell.children("pin") {
        let pin_name = pin.args.first().ok_or_else(|| anyhow!("pin group without a name"))?.clone();
        match pin.attribute("direction") {
            Some("input") => inputs.push(pin_name),
            Some("output") => outputs.push((pin_name, pin)),
            Some("internal") => internal.push((pin_name, pin)),
            Some(other) => bail!("pin {pin_name} has direction {other}, which the model does not cover"),
            None => bail!("pin {pin_name} has no direction"),
        }
    }
    if cell.children("bus").next().is_some() || cell.children("bundle").next().is_some() {
        bail!("bus and bundle pins are not covered");
    }
    for group in &cell.groups {
        if !matches!(group.kind.as_str(), "pin" | "pg_pin" | "ff" | "latch" | "statetable" | "leakage_power") {
            bail!("group {} is not covered", group.kind);
        }
    }
    if outputs.is_empty() {
        bail!("no output pin");
    }

    // storage groups
    let mut body = String::new();
    let mut state: Vec<String> = Vec::new();
    let mut declared = String::new();
    let mut signals: BTreeSet<String> = inputs.iter().cloned().collect();
    for (index, group) in cell.children("ff").enumerate() {
        let [q, qn] = pair(group)?;
        state.extend([q.clone(), qn.clone()]);
        signals.extend([q.clone(), qn.clone()]);
        let (declaration, text) = storage(group, index, &q, &qn, &signals, true)?;
        declared += &declaration;
        body += &text;
    }
    for (index, group) in cell.children("latch").enumerate() {
        let [q, qn] = pair(group)?;
        state.extend([q.clone(), qn.clone()]);
        signals.extend([q.clone(), qn.clone()]);
        let (declaration, text) = storage(group, index, &q, &qn, &signals, false)?;
        declared += &declaration;
        body += &text;
    }
    for group in cell.children("statetable") {
        let (node, text) = statetable(group, &inputs)?;
        let _ = writeln!(declared, "  reg {node};");
        signals.insert(node.clone());
        state.push(node);
        body += &text;
    }
    for (pin_name, pin) in &internal {
        match pin.attribute("internal_node") {
            Some(node) if state.iter().any(|s| s == node) => {}
            _ => bail!("internal pin {pin_name} names no statetable node"),
        }
    }

    // output functions
    let mut assigns = String::new();
    for (pin_name, pin) in &outputs {
        for attribute in ["three_state", "x_function"] {
            if pin.attribute(attribute).is_some() {
                bail!("pin {pin_name} has {attribute}, which the model does not cover");
            }
        }
        let text = match (pin.attribute("function"), pin.attribute("state_function")) {
            (Some(text), None) | (None, Some(text)) => text,
            (Some(_), Some(_)) => bail!("pin {pin_name} has both function and state_function"),
            (None, None) => bail!("output {pin_name} has no function"),
        };
        let expression = expression(text, &signals).with_context(|| format!("function of {pin_name}"))?;
        let _ = writeln!(assigns, "  assign {pin_name} = {expression};");
    }

    let outputs: Vec<String> = outputs.into_iter().map(|(name, _)| name).collect();
    let ports: Vec<&str> = inputs.iter().chain(&outputs).map(String::as_str).collect();
    let mut verilog = format!("module {name} ({});\n", ports.join(", "));
    for input in &inputs {
        let _ = writeln!(verilog, "  input {input};");
    }
    for output in &outputs {
        let _ = writeln!(verilog, "  output {output};");
    }
    verilog += &declared;
    verilog += &body;
    verilog += &assigns;
    verilog += "endmodule\n";
    Ok(CellModel { name, inputs, outputs, verilog })
}

fn pair(group: &Group) -> Result<[String; 2]> {
    match &group.args[..] {
        [q, qn] => Ok([q.clone(), qn.clone()]),
        other => bail!("{} group names {} variables, expected two", group.kind, other.len()),
    }
}

/// What a variable of an `ff` or `latch` shows while clear and preset are
/// both active, after the Liberty values of clear_preset_var1 and 2.
#[derive(Clone, Copy, Debug, PartialEq)]
enum BothActive {
    Low,
    High,
    Unchanged,
    Toggled,
    Unknown,
}

impl BothActive {
    fn read(value: Option<&str>, name: &str) -> Result<BothActive> {
        match value {
            Some("L") => Ok(BothActive::Low),
            Some("H") => Ok(BothActive::High),
            Some("N") => Ok(BothActive::Unchanged),
            Some("T") => Ok(BothActive::Toggled),
            Some("X") => Ok(BothActive::Unknown),
            Some(other) => bail!("{name} {other} is none of L, H, N, T and X"),
            None => bail!("clear and preset are both given but {name} is not"),
        }
    }

    /// The value as a Verilog expression, given what the variable showed
    /// before both became active and a free value.
    fn value(self, before: &str, unknown: &str) -> String {
        match self {
            BothActive::Low => "1'b0".into(),
            BothActive::High => "1'b1".into(),
            BothActive::Unchanged => before.into(),
            BothActive::Toggled => invert(before),
            BothActive::Unknown => unknown.into(),
        }
    }
}

fn invert(signal: &str) -> String {
    match signal.strip_prefix('!') {
        Some(plain) => plain.to_string(),
        None => format!("!{signal}"),
    }
}

/// An `ff` or `latch` group as Verilog: the declarations of its variables and
/// the blocks that drive them.
fn storage(group: &Group, index: usize, q: &str, qn: &str, signals: &BTreeSet<String>, edge: bool) -> Result<(String, String)> {
    let (control, data) = if edge { ("clocked_on", "next_state") } else { ("enable", "data_in") };
    let known = [control, data, "clear", "preset", "clear_preset_var1", "clear_preset_var2"];
    if let Some((name, _)) = group.attributes.iter().find(|(n, _)| !known.contains(&n.as_str())) {
        bail!("{} attribute {name} is not covered", group.kind);
    }
    if !group.complex.is_empty() || !group.groups.is_empty() {
        bail!("{} group holds more than attributes", group.kind);
    }
    let read = |name: &str| -> Result<Option<String>> {
        group.attribute(name).map(|text| expression(text, signals).with_context(|| format!("{} {name}", group.kind))).transpose()
    };
    let control_expression = read(control)?.ok_or_else(|| anyhow!("{} has no {control}", group.kind))?;
    let data_expression = read(data)?.ok_or_else(|| anyhow!("{} has no {data}", group.kind))?;
    let clear = read("clear")?;
    let preset = read("preset")?;
    let prefix = format!("{}{index}", group.kind);
    let mut text = String::new();
    let _ = writeln!(text, "  wire {prefix}_{control} = {control_expression};");

    if let (Some(clear), Some(preset)) = (&clear, &preset) {
        let first = BothActive::read(group.attribute("clear_preset_var1"), "clear_preset_var1")?;
        let second = BothActive::read(group.attribute("clear_preset_var2"), "clear_preset_var2")?;
        text += &both_active(&prefix, control, &data_expression, [clear, preset], [first, second], [q, qn], edge);
        return Ok((format!("  wire {q}, {qn};\n"), text));
    }
    if group.attribute("clear_preset_var1").is_some() || group.attribute("clear_preset_var2").is_some() {
        bail!("clear_preset_var without both clear and preset");
    }

    let assign = if edge { "<=" } else { "=" };
    let mut events = vec![format!("posedge {prefix}_{control}")];
    let mut branches = Vec::new();
    if let Some(clear) = &clear {
        let _ = writeln!(text, "  wire {prefix}_clear = {clear};");
        events.push(format!("posedge {prefix}_clear"));
        branches.push((format!("{prefix}_clear"), "1'b0".to_string(), "1'b1".to_string()));
    }
    if let Some(preset) = &preset {
        let _ = writeln!(text, "  wire {prefix}_preset = {preset};");
        events.push(format!("posedge {prefix}_preset"));
        branches.push((format!("{prefix}_preset"), "1'b1".into(), "1'b0".into()));
    }
    if !edge {
        branches.push((format!("{prefix}_{control}"), data_expression.clone(), format!("!({data_expression})")));
    }

    if edge {
        let _ = writeln!(text, "  always @({})", events.join(" or "));
    } else {
        text += "  always @*\n";
    }
    for (number, (condition, first, second)) in branches.iter().enumerate() {
        let keyword = if number == 0 { "if" } else { "else if" };
        let _ = writeln!(text, "    {keyword} ({condition}) begin {q} {assign} {first}; {qn} {assign} {second}; end");
    }
    if edge {
        let word = if branches.is_empty() { "" } else { "else " };
        let _ = writeln!(text, "    {word}begin {q} <= {data_expression}; {qn} <= !({data_expression}); end");
    }
    Ok((format!("  reg {q}, {qn};\n"), text))
}

/// Clear and preset together. Yosys takes one asynchronous control a
/// process, so the two are merged into one asynchronous load of the value
/// that the first variable must show, and the second variable is the
/// complement of the state except while both are active. A simultaneous
/// release, which Liberty leaves open, keeps the value the first variable
/// showed.
fn both_active(prefix: &str, control: &str, data: &str, [clear, preset]: [&str; 2], values: [BothActive; 2], [q, qn]: [&str; 2], edge: bool) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "  wire {prefix}_clear = {clear};");
    let _ = writeln!(text, "  wire {prefix}_preset = {preset};");
    let _ = writeln!(text, "  wire {prefix}_both = {prefix}_clear & {prefix}_preset;");
    let _ = writeln!(text, "  wire {prefix}_async = {prefix}_clear | {prefix}_preset;");
    let _ = writeln!(text, "  reg {prefix}_state;");

    // what the first variable showed just before both became active
    let before = format!("{prefix}_before");
    if values.iter().any(|v| matches!(v, BothActive::Unchanged | BothActive::Toggled)) {
        let _ = writeln!(text, "  reg {before};\n  always @*\n    if (!{prefix}_both) {before} = {prefix}_state;");
    }
    let mut unknown = [String::new(), String::new()];
    for (number, value) in values.iter().enumerate() {
        if *value == BothActive::Unknown {
            unknown[number] = format!("{prefix}_unknown{}", number + 1);
            let _ = writeln!(text, "  wire {} = $anyseq;", unknown[number]);
        }
    }
    let first = values[0].value(&before, &unknown[0]);
    let second = values[1].value(&invert(&before), &unknown[1]);

    let _ = writeln!(text, "  wire {prefix}_load = {prefix}_both ? {first} : {prefix}_preset;");
    if edge {
        let _ = writeln!(text, "  always @(posedge {prefix}_{control} or posedge {prefix}_async)");
        let _ = writeln!(text, "    if ({prefix}_async) {prefix}_state <= {prefix}_load;\n    else {prefix}_state <= {data};");
    } else {
        let _ = writeln!(text, "  always @*\n    if ({prefix}_async) {prefix}_state = {prefix}_load;");
        let _ = writeln!(text, "    else if ({prefix}_{control}) {prefix}_state = {data};");
    }
    let _ = writeln!(text, "  assign {q} = {prefix}_state;");
    let _ = writeln!(text, "  assign {qn} = {prefix}_both ? {second} : !{prefix}_state;");
    text
}

/// A level-sensitive statetable of one node as a case statement; rows that
/// hold (`N`) are left out, so yosys infers the latch.
fn statetable(group: &Group, inputs: &[String]) -> Result<(String, String)> {
    let [names, nodes] = &group.args[..] else { bail!("statetable needs its input and node lists") };
    let names: Vec<&str> = names.split_whitespace().collect();
    let nodes: Vec<&str> = nodes.split_whitespace().collect();
    let [node] = nodes[..] else { bail!("statetable with {} nodes is not covered", nodes.len()) };
    if let Some(name) = names.iter().find(|n| !inputs.iter().any(|i| i == *n)) {
        bail!("statetable input {name} is no input pin");
    }
    if names.is_empty() || names.len() > 8 {
        bail!("statetable with {} inputs is not covered", names.len());
    }
    if let Some((name, _)) = group.attributes.iter().find(|(n, _)| n != "table") {
        bail!("statetable attribute {name} is not covered");
    }
    let table = group.attribute("table").ok_or_else(|| anyhow!("statetable has no table"))?;

    let mut rows = Vec::new();
    for row in table.split(',') {
        let parts: Vec<&str> = row.split(':').map(str::trim).collect();
        let [levels, current, next] = parts[..] else { bail!("statetable row {row:?} does not have three fields") };
        let levels: Vec<&str> = levels.split_whitespace().collect();
        if levels.len() != names.len() {
            bail!("statetable row {row:?} has {} input levels for {} inputs", levels.len(), names.len());
        }
        if let Some(level) = levels.iter().find(|l| !matches!(**l, "L" | "H" | "-")) {
            bail!("statetable input level {level} is not covered (row {row:?})");
        }
        if current != "-" {
            bail!("statetable row {row:?} depends on the node's state, which is not covered");
        }
        if !matches!(next, "L" | "H" | "N") {
            bail!("statetable next state {next} is not covered (row {row:?})");
        }
        rows.push((levels, next));
    }

    let width = names.len();
    let mut text = format!("  always @*\n    case ({{{}}})\n", names.join(", "));
    for combination in 0..1usize << width {
        let bit = |position: usize| combination >> (width - 1 - position) & 1 == 1;
        let matching: BTreeSet<&str> = rows
            .iter()
            .filter(|(levels, _)| levels.iter().enumerate().all(|(i, l)| match *l {
                "L" => !bit(i),
                "H" => bit(i),
                _ => true,
            }))
            .map(|(_, next)| *next)
            .collect();
        let next = match matching.len() {
            1 => *matching.iter().next().unwrap(),
            0 => bail!("no statetable row covers input combination {combination:0width$b}"),
            _ => bail!("statetable rows disagree at input combination {combination:0width$b}"),
        };
        let value = match next {
            "L" => "1'b0",
            "H" => "1'b1",
            _ => continue,
        };
        let _ = writeln!(text, "      {width}'b{combination:0width$b}: {node} = {value};");
    }
    text += "    endcase\n";
    Ok((node.to_string(), text))
}

#[derive(Debug, PartialEq)]
enum Token {
    Name(String),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut out = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        let token = match c {
            ' ' | '\t' => {
                chars.next();
                continue;
            }
            '!' => Token::Not,
            '\'' => Token::Prime,
            '*' | '&' => Token::And,
            '+' | '|' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let mut name = String::new();
                while let Some(&c) = chars.peek().filter(|c| c.is_ascii_alphanumeric() || **c == '_') {
                    name.push(c);
                    chars.next();
                }
                out.push(Token::Name(name));
                continue;
            }
            other => bail!("{other:?} in {text:?}"),
        };
        chars.next();
        out.push(token);
    }
    Ok(out)
}

struct Parser<'a> {
    tokens: Vec<Token>,
    position: usize,
    signals: &'a BTreeSet<String>,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn or(&mut self) -> Result<String> {
        let mut terms = vec![self.and()?];
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            terms.push(self.and()?);
        }
        Ok(join(terms, " | "))
    }

    // juxtaposed operands are an and, as in "A B"
    fn and(&mut self) -> Result<String> {
        let mut terms = vec![self.xor()?];
        loop {
            match self.peek() {
                Some(Token::And) => self.position += 1,
                Some(Token::Name(_) | Token::Not | Token::Open) => {}
                _ => break,
            }
            terms.push(self.xor()?);
        }
        Ok(join(terms, " & "))
    }

    fn xor(&mut self) -> Result<String> {
        let mut terms = vec![self.unary()?];
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            terms.push(self.unary()?);
        }
        Ok(join(terms, " ^ "))
    }

    fn unary(&mut self) -> Result<String> {
        if self.peek() == Some(&Token::Not) {
            self.position += 1;
            return Ok(format!("!{}", self.unary()?));
        }
        let mut operand = match self.tokens.get(self.position) {
            Some(Token::Name(name)) => {
                self.position += 1;
                match name.as_str() {
                    "0" => "1'b0".to_string(),
                    "1" => "1'b1".to_string(),
                    _ if self.signals.contains(name) => name.clone(),
                    _ => bail!("{name} is no pin or state variable of the cell"),
                }
            }
            Some(Token::Open) => {
                self.position += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("unclosed parenthesis");
                }
                self.position += 1;
                format!("({inner})")
            }
            other => bail!("expected an operand, found {other:?}"),
        };
        while self.peek() == Some(&Token::Prime) {
            self.position += 1;
            operand = format!("!{operand}");
        }
        Ok(operand)
    }
}

fn join(terms: Vec<String>, operator: &str) -> String {
    if terms.len() == 1 {
        terms.into_iter().next().unwrap()
    } else {
        format!("({})", terms.join(operator))
    }
}

/// A Liberty boolean expression as a Verilog expression over known names.
pub fn expression(text: &str, signals: &BTreeSet<String>) -> Result<String> {
    let mut parser = Parser { tokens: tokens(text)?, position: 0, signals };
    if parser.tokens.is_empty() {
        bail!("empty expression");
    }
    let out = parser.or()?;
    if parser.position != parser.tokens.len() {
        bail!("{text:?} does not end after {} tokens", parser.position);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty;

    fn names(list: &[&str]) -> BTreeSet<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn expressions_follow_liberty_precedence() {
        let known = names(&["A", "B", "C", "IQ"]);
        assert_eq!(expression("A * B + C", &known).unwrap(), "((A & B) | C)");
        assert_eq!(expression("A B'", &known).unwrap(), "(A & !B)");
        assert_eq!(expression("!(A|B) ^ C", &known).unwrap(), "(!((A | B)) ^ C)");
        assert_eq!(expression("IQ", &known).unwrap(), "IQ");
        assert_eq!(expression("1", &known).unwrap(), "1'b1");
    }

    #[test]
    fn garbled_expressions_fail() {
        let known = names(&["A", "B"]);
        assert!(expression("A + Z", &known).is_err());
        assert!(expression("(A + B", &known).is_err());
        assert!(expression("A +", &known).is_err());
        assert!(expression("A ? B", &known).is_err());
        assert!(expression("", &known).is_err());
        assert!(expression("A)", &known).is_err());
    }

    const FLOP: &str = "library (x) {\n  cell (f) {\n    ff (IQ,IQN) {\n      clocked_on : \"CLK\";\n      next_state : \"D\";\n      clear : \"!RESET_B\";\n    }\n    pin (CLK) { direction : input; }\n    pin (D) { direction : input; }\n    pin (RESET_B) { direction : input; }\n    pin (Q) { direction : output; function : \"IQ\"; }\n    pin (Q_N) { direction : output; function : \"IQN\"; }\n  }\n}\n";

    const GATE: &str = "library (x) {\n  cell (g) {\n    statetable (\"CLK GATE\", \"int_GATE\") {\n      table : \"L L : - : L ,\\\n               L H : - : H ,\\\n               H - : - : N \";\n    }\n    pin (int_GATE) { direction : internal; internal_node : \"int_GATE\"; }\n    pin (CLK) { direction : input; }\n    pin (GATE) { direction : input; }\n    pin (GCLK) { direction : output; state_function : \"CLK * int_GATE\"; }\n  }\n}\n";

    fn one(text: &str) -> Result<CellModel> {
        let library = liberty::read(text)?;
        let models = models(&library)?;
        Ok(models.into_iter().next().unwrap())
    }

    #[test]
    fn a_flop_with_clear_is_modelled() {
        let model = one(FLOP).unwrap();
        assert_eq!(model.inputs, ["CLK", "D", "RESET_B"]);
        assert_eq!(model.outputs, ["Q", "Q_N"]);
        assert!(model.verilog.contains("always @(posedge ff0_clocked_on or posedge ff0_clear)"));
        assert!(model.verilog.contains("if (ff0_clear) begin IQ <= 1'b0; IQN <= 1'b1; end"));
        assert!(model.verilog.contains("assign Q = IQ;"));
        assert!(model.verilog.contains("assign Q_N = IQN;"));
    }

    #[test]
    fn a_latch_statetable_becomes_a_case() {
        let model = one(GATE).unwrap();
        assert!(model.verilog.contains("2'b00: int_GATE = 1'b0;"));
        assert!(model.verilog.contains("2'b01: int_GATE = 1'b1;"));
        assert!(!model.verilog.contains("2'b10"));
        assert!(model.verilog.contains("assign GCLK = (CLK & int_GATE);"));
    }

    const SCAN_FLOP: &str = "library (x) {\n  cell (s) {\n    ff (IQ,IQN) {\n      clocked_on : \"CLK\";\n      next_state : \"(D * !SCE) + (SCD * SCE)\";\n      clear : \"!RESET_B\";\n      preset : \"!SET_B\";\n      clear_preset_var1 : H;\n      clear_preset_var2 : L;\n    }\n    pin (CLK) { direction : input; }\n    pin (D) { direction : input; }\n    pin (RESET_B) { direction : input; }\n    pin (SCD) { direction : input; }\n    pin (SCE) { direction : input; }\n    pin (SET_B) { direction : input; }\n    pin (Q) { direction : output; function : \"IQ\"; }\n    pin (Q_N) { direction : output; function : \"IQN\"; }\n  }\n}\n";

    const LATCH: &str = "library (x) {\n  cell (l) {\n    latch (IQ,IQN) {\n      enable : \"GATE\";\n      data_in : \"D\";\n    }\n    pin (D) { direction : input; }\n    pin (GATE) { direction : input; }\n    pin (Q) { direction : output; function : \"IQ\"; }\n  }\n}\n";

    fn with_values(first: &str, second: &str) -> String {
        SCAN_FLOP.replace("clear_preset_var1 : H;", &format!("clear_preset_var1 : {first};")).replace("clear_preset_var2 : L;", &format!("clear_preset_var2 : {second};"))
    }

    #[test]
    fn a_latch_group_is_modelled() {
        let model = one(LATCH).unwrap();
        assert_eq!(model.inputs, ["D", "GATE"]);
        assert_eq!(model.outputs, ["Q"]);
        assert!(model.verilog.contains("  wire latch0_enable = GATE;\n  always @*\n    if (latch0_enable) begin IQ = D; IQN = !(D); end\n"));
        assert!(model.verilog.contains("assign Q = IQ;"));
    }

    #[test]
    fn a_statetable_of_three_inputs_becomes_a_case() {
        let text = GATE
            .replace("(\"CLK GATE\"", "(\"CLK GATE SCE\"")
            .replace("\"L L : - : L ,\\\n               L H : - : H ,\\\n               H - : - : N \"", "\"L L L : - : L ,\\\n               L H - : - : H ,\\\n               L - H : - : H ,\\\n               H - - : - : N \"")
            .replace("    pin (GCLK)", "    pin (SCE) { direction : input; }\n    pin (GCLK)");
        let model = one(&text).unwrap();
        assert_eq!(model.inputs, ["CLK", "GATE", "SCE"]);
        assert!(model.verilog.contains("case ({CLK, GATE, SCE})"));
        for (row, value) in [("000", "0"), ("001", "1"), ("010", "1"), ("011", "1")] {
            assert!(model.verilog.contains(&format!("3'b{row}: int_GATE = 1'b{value};")), "{row}");
        }
        assert!(!model.verilog.contains("3'b1"));

        // a row that leaves a combination out, and a row of two levels
        assert!(one(&text.replace("L - H : - : H", "L H H : - : H")).is_err());
        assert!(one(&text.replace("L - H : - : H", "L H : - : H")).is_err());
    }

    #[test]
    fn clear_and_preset_merge_into_one_asynchronous_load() {
        let model = one(SCAN_FLOP).unwrap();
        let verilog = &model.verilog;
        assert!(verilog.contains("  wire IQ, IQN;\n"));
        assert!(verilog.contains("  wire ff0_both = ff0_clear & ff0_preset;\n"));
        assert!(verilog.contains("  always @(posedge ff0_clocked_on or posedge ff0_async)\n    if (ff0_async) ff0_state <= ff0_load;\n    else ff0_state <= (((D & !SCE)) | ((SCD & SCE)));\n"));
        assert!(verilog.contains("  wire ff0_load = ff0_both ? 1'b1 : ff0_preset;\n"));
        assert!(verilog.contains("  assign IQN = ff0_both ? 1'b0 : !ff0_state;\n"));
        assert!(!verilog.contains("ff0_before"));
        assert!(!verilog.contains("$anyseq"));
    }

    #[test]
    fn each_clear_preset_var_value_is_modelled() {
        let cases = [
            ("L", "1'b0", "1'b0"),
            ("H", "1'b1", "1'b1"),
            ("N", "ff0_before", "!ff0_before"),
            ("T", "!ff0_before", "ff0_before"),
            ("X", "ff0_unknown1", "ff0_unknown2"),
        ];
        for (value, first, second) in cases {
            let verilog = one(&with_values(value, value)).unwrap().verilog;
            assert!(verilog.contains(&format!("  wire ff0_load = ff0_both ? {first} : ff0_preset;\n")), "{value}: {verilog}");
            assert!(verilog.contains(&format!("  assign IQN = ff0_both ? {second} : !ff0_state;\n")), "{value}: {verilog}");
            let history = verilog.contains("  reg ff0_before;\n  always @*\n    if (!ff0_both) ff0_before = ff0_state;\n");
            assert_eq!(history, matches!(value, "N" | "T"), "{value}");
            let free = verilog.contains("  wire ff0_unknown1 = $anyseq;\n") && verilog.contains("  wire ff0_unknown2 = $anyseq;\n");
            assert_eq!(free, value == "X", "{value}");
        }

        // unequal values in both orders
        let verilog = one(&with_values("L", "N")).unwrap().verilog;
        assert!(verilog.contains("ff0_both ? 1'b0 : ff0_preset;") && verilog.contains("ff0_both ? !ff0_before : !ff0_state;"));
        let verilog = one(&with_values("N", "L")).unwrap().verilog;
        assert!(verilog.contains("ff0_both ? ff0_before : ff0_preset;") && verilog.contains("ff0_both ? 1'b0 : !ff0_state;"));
    }

    #[test]
    fn a_latch_with_clear_and_preset_loads_while_either_is_active() {
        let text = LATCH.replace("data_in : \"D\";", "data_in : \"D\";\n      clear : \"!RESET_B\";\n      preset : \"!SET_B\";\n      clear_preset_var1 : L;\n      clear_preset_var2 : L;").replace(
            "    pin (GATE)",
            "    pin (RESET_B) { direction : input; }\n    pin (SET_B) { direction : input; }\n    pin (GATE)",
        );
        let verilog = one(&text).unwrap().verilog;
        assert!(verilog.contains("  always @*\n    if (latch0_async) latch0_state = latch0_load;\n    else if (latch0_enable) latch0_state = D;\n"));
        assert!(verilog.contains("  assign IQN = latch0_both ? 1'b0 : !latch0_state;\n"));
    }

    #[test]
    fn garbled_clear_preset_vars_fail() {
        let unread = [
            with_values("Z", "L"),
            with_values("H", "1"),
            with_values("HL", "L"),
            with_values("H", "\"\""),
            SCAN_FLOP.replace("      clear_preset_var1 : H;\n", ""),
            SCAN_FLOP.replace("      clear_preset_var2 : L;\n", ""),
            SCAN_FLOP.replace("      preset : \"!SET_B\";\n", ""),
            SCAN_FLOP.replace("      clear : \"!RESET_B\";\n", ""),
            SCAN_FLOP.replace("preset : \"!SET_B\";", "preset : \"!SET_X\";"),
        ];
        for (index, text) in unread.iter().enumerate() {
            assert!(one(text).is_err(), "case {index} was read as behaviour");
        }
    }

    #[test]
    fn groups_that_are_not_behaviour_fail() {
        let unread = [
            FLOP.replace("function : \"IQN\";", ""),
            FLOP.replace("clear : \"!RESET_B\";", "clear : \"!RESET_B\";\n      clocked_on_also : \"D\";"),
            FLOP.replace("function : \"IQN\";", "function : \"IQX\";"),
            FLOP.replace("clear : \"!RESET_B\";", "clear : \"!RESET_B\";\n      preset : \"D\";"),
            FLOP.replace("pin (Q) { direction : output;", "pin (Q) { direction : output; three_state : \"D\";"),
            GATE.replace("H - : - : N", "R - : - : N"),
            GATE.replace("H - : - : N", "H - : L : N"),
            GATE.replace(",\\\n               H - : - : N ", ""),
            GATE.replace("L H : - : H", "- H : - : H"),
            GATE.replace("internal_node : \"int_GATE\"", "internal_node : \"other\""),
        ];
        for (index, text) in unread.iter().enumerate() {
            assert!(one(text).is_err(), "case {index} was read as behaviour");
        }
    }
}
