use anyhow::{bail, Result};
use std::collections::BTreeSet;
use std::fmt::Write;

/// Fills `{{key}}` placeholders. A placeholder without a value, or a value
/// that no placeholder takes, is an error.
pub fn render(template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut used = BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let Some(end) = after.find("}}") else {
            bail!("unclosed placeholder in deck template");
        };
        let key = &after[..end];
        match values.iter().find(|(name, _)| *name == key) {
            Some((_, value)) => out.push_str(value),
            None => bail!("deck template placeholder {{{{{key}}}}} has no value"),
        }
        used.insert(key.to_string());
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    for (name, _) in values {
        if !used.contains(*name) {
            bail!("deck template has no placeholder {{{{{name}}}}}");
        }
    }
    Ok(out)
}

/// A number as ngspice reads it, with enough digits for 0.01 ps.
pub fn num(value: f64) -> String {
    let mut text = format!("{value:.6e}");
    if let Some(position) = text.find('e') {
        let (mantissa, exponent) = text.split_at(position);
        let mantissa = mantissa.trim_end_matches('0').trim_end_matches('.');
        text = format!("{mantissa}{exponent}");
    }
    text
}

/// Piecewise-linear source points, as the bracket list of `alter @v[pwl]`.
pub fn pwl_vector(points: &[(f64, f64)]) -> String {
    let mut text = String::from("[");
    for (time, value) in points {
        let _ = write!(text, " {} {}", num(*time), num(*value));
    }
    text.push_str(" ]");
    text
}

/// Full ramp time of a straight edge whose 20 % to 80 % time is `slew`.
pub fn ramp_time(slew: f64) -> f64 {
    slew / 0.6
}

/// Builds a level waveform out of edges centred on their 50 % crossings.
#[derive(Clone, Debug)]
pub struct Wave {
    points: Vec<(f64, f64)>,
    level: f64,
}

impl Wave {
    pub fn new(level: f64) -> Wave {
        Wave { points: vec![(0.0, level)], level }
    }

    /// An edge to `level` whose 50 % crossing is at `t50`.
    pub fn edge(mut self, t50: f64, slew: f64, level: f64) -> Wave {
        let half = ramp_time(slew) / 2.0;
        let start = t50 - half;
        let last = self.points.last().map(|p| p.0).unwrap_or(0.0);
        assert!(start > last, "edges overlap at {t50:e}");
        self.points.push((start, self.level));
        self.points.push((t50 + half, level));
        self.level = level;
        self
    }

    pub fn level(&self) -> f64 {
        self.level
    }

    pub fn points(&self) -> Vec<(f64, f64)> {
        self.points.clone()
    }

    pub fn last_time(&self) -> f64 {
        self.points.last().map(|p| p.0).unwrap_or(0.0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn placeholders_are_filled() {
        let text = render("* {{title}}\nr1 a b {{r}}\n", &[("title", "t".into()), ("r", "1k".into())]).unwrap();
        assert_eq!(text, "* t\nr1 a b 1k\n");
    }

    #[test]
    fn missing_or_unused_values_fail() {
        assert!(render("{{a}} {{b}}", &[("a", "1".into())]).is_err());
        assert!(render("{{a}}", &[("a", "1".into()), ("b", "2".into())]).is_err());
        assert!(render("{{a", &[]).is_err());
    }

    #[test]
    fn an_edge_is_a_straight_ramp_around_its_crossing() {
        let wave = Wave::new(0.0).edge(1e-9, 0.06e-9, 1.08);
        let points = wave.points();
        assert_eq!(points.len(), 3);
        assert!((points[1].0 - 0.95e-9).abs() < 1e-18);
        assert!((points[2].0 - 1.05e-9).abs() < 1e-18);
        assert_eq!(points[2].1, 1.08);
    }

    #[test]
    fn numbers_keep_their_digits() {
        assert_eq!(num(1.0186e-11), "1.0186e-11");
        assert_eq!(num(1.08), "1.08e0");
        assert_eq!(num(0.0), "0e0");
    }
}
