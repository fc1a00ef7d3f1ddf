use crate::table::Table;
use std::collections::BTreeMap;

#[derive(Clone, Debug)]
pub struct TimingGroup {
    pub pin: String,
    pub related: String,
    pub timing_type: Option<String>,
    pub sense: Option<String>,
    pub when: Option<String>,
    /// Liberty table name (cell_rise, rise_constraint, ...) and its table in SI units
    pub tables: Vec<(String, TableKind)>,
}

#[derive(Clone, Debug)]
pub enum TableKind {
    /// slew by load, or constrained by related slew
    Delay(Table),
    Constraint(Table),
    /// a single axis: constrained or input slew
    Slew1(Vec<f64>, Vec<f64>),
    /// a scalar 0, for an input edge that is not measured in its state
    Zero,
}

#[derive(Clone, Debug)]
pub struct PowerGroup {
    pub pin: String,
    pub related: Option<String>,
    pub when: Option<String>,
    pub rise: TableKind,
    pub fall: TableKind,
}

#[derive(Clone, Debug)]
pub struct PinCap {
    pub rise: f64,
    pub fall: f64,
}

/// What the written Liberty of a cell holds beyond its description.
#[derive(Clone, Debug, Default)]
pub struct Characterised {
    pub name: String,
    pub timing: Vec<TimingGroup>,
    pub power: Vec<PowerGroup>,
    pub capacitance: BTreeMap<String, PinCap>,
    pub leakage: Vec<(String, f64)>,
    /// clear_preset_var1 and clear_preset_var2, from a run with clear and preset both asserted
    pub clear_preset: Option<(char, char)>,
    /// largest input slew of every index, which no output transition may pass
    pub max_slew: f64,
}
