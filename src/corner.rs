use crate::kit::{Kit, QUALIFIED_MAX_C};
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerFile {
    name: String,
    mos: String,
    temperature: f64,
    supply_fraction: f64,
    ready: bool,
}

#[derive(Clone, Debug)]
pub struct Corner {
    pub name: String,
    pub mos: String,
    pub process: String,
    pub temperature: f64,
    pub supply_fraction: f64,
    pub nominal: f64,
    pub vdd: f64,
    /// whether `nejit run` characterises the corner
    pub ready: bool,
}

impl Corner {
    pub fn load(path: &Path, kit: &Kit) -> Result<Corner> {
        let text = crate::input::read_text(path, "corner file")?;
        let nominal = kit.nominal_voltage()?;
        let corner = Corner::parse(&text, nominal).with_context(|| format!("corner file {}", path.display()))?;
        corner.check_file_name(path).with_context(|| format!("corner file {}", path.display()))?;
        corner.check_sections(kit).with_context(|| format!("corner file {}", path.display()))?;
        Ok(corner)
    }

    /// The name is the file's stem and states its temperature and supply,
    /// because it names the output folder and every report of the corner.
    fn check_file_name(&self, path: &Path) -> Result<()> {
        let stem = path.file_stem().map(|stem| stem.to_string_lossy().to_string()).unwrap_or_default();
        if self.name != stem {
            bail!("corner name {} is not the file's own name {stem}", self.name);
        }
        let parts = NameParts::of(&self.name)?;
        if parts.temperature.is_none() || parts.supply.is_none() {
            bail!(
                "corner name {} does not state its temperature and supply (as in ss_{}_{})",
                self.name,
                temperature_part(self.temperature),
                supply_part(self.vdd)
            );
        }
        Ok(())
    }

    /// Every model section of the corner is in the kit's corner files.
    fn check_sections(&self, kit: &Kit) -> Result<()> {
        for (file, section) in self.model_sections() {
            let sections = kit.model_sections(file)?;
            if !sections.contains(&section) {
                bail!(
                    "model section {section} (from mos = {}) is not in the kit's {} (its sections: {})",
                    self.mos,
                    kit.models().join(file).display(),
                    sections.join(", ")
                );
            }
        }
        Ok(())
    }

    pub fn parse(text: &str, nominal: f64) -> Result<Corner> {
        let file: CornerFile = toml::from_str(text)?;
        let process = match file.mos.as_str() {
            "mos_tt" => "tt",
            "mos_ss" => "ss",
            "mos_ff" => "ff",
            "mos_sf" => "sf",
            "mos_fs" => "fs",
            other => bail!("unknown MOS section {other}"),
        };
        if !(0.5..=1.2).contains(&file.supply_fraction) {
            bail!("supply fraction {} is outside 0.5 to 1.2", file.supply_fraction);
        }
        if !(-55.0..=175.0).contains(&file.temperature) {
            bail!("temperature {} C is outside -55 C to 175 C", file.temperature);
        }
        if file.name.is_empty() || !file.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("corner name {:?} holds other characters than letters, digits and _", file.name);
        }
        let vdd = (file.supply_fraction * nominal * 1e6).round() / 1e6;
        let parts = NameParts::of(&file.name)?;
        if let Some(named) = parts.process {
            if named != process {
                bail!("corner name {} says process {named}, and the file sets mos = {}", file.name, file.mos);
            }
        }
        if let Some(named) = parts.temperature {
            if (named - file.temperature).abs() > 1e-9 {
                bail!("corner name {} says {named} C, and the file sets temperature = {} C", file.name, file.temperature);
            }
        }
        if let Some(named) = parts.supply {
            if (named - vdd).abs() > 1e-9 {
                bail!(
                    "corner name {} says {named} V, and the file sets supply_fraction = {}, so {vdd} V from the nominal {nominal} V (named {})",
                    file.name,
                    file.supply_fraction,
                    supply_part(vdd)
                );
            }
        }
        Ok(Corner {
            name: file.name,
            mos: file.mos,
            process: process.to_string(),
            temperature: file.temperature,
            supply_fraction: file.supply_fraction,
            nominal,
            vdd,
            ready: file.ready,
        })
    }

    pub fn extrapolated(&self) -> bool {
        self.temperature > QUALIFIED_MAX_C
    }

    /// The sentence every output of an extrapolated corner carries.
    pub fn caveat(&self) -> Option<String> {
        caveat_at(self.temperature)
    }

    /// Model file and section of every `.lib` line a deck loads.
    pub fn model_sections(&self) -> [(&'static str, String); 6] {
        [
            ("cornerMOSlv.lib", self.mos.clone()),
            ("cornerMOShv.lib", self.mos.clone()),
            ("cornerRES.lib", "res_typ".to_string()),
            ("cornerCAP.lib", "cap_typ".to_string()),
            ("cornerHBT.lib", "hbt_typ".to_string()),
            ("cornerDIO.lib", format!("dio_{}", self.process)),
        ]
    }

    /// Model sections loaded by every deck, as sign-off loads them for this corner.
    pub fn model_lines(&self, kit: &Kit) -> String {
        let models = kit.models();
        self.model_sections().iter().map(|(file, section)| format!(".lib {} {section}\n", models.join(file).display())).collect()
    }

    pub fn sections(&self) -> String {
        self.model_sections().iter().map(|(file, section)| format!("{file} {section}")).collect::<Vec<_>>().join(", ")
    }
}

/// Process, temperature and supply as a corner name states them
/// (`ss_m40C_1v08` is ss at -40 C and 1.08 V).
struct NameParts {
    process: Option<&'static str>,
    temperature: Option<f64>,
    supply: Option<f64>,
}

impl NameParts {
    fn of(name: &str) -> Result<NameParts> {
        let mut parts = NameParts { process: None, temperature: None, supply: None };
        for part in name.split('_') {
            if let Some(process) = ["tt", "ss", "ff", "sf", "fs"].into_iter().find(|process| *process == part) {
                if parts.process.replace(process).is_some() {
                    bail!("corner name {name} states its process twice");
                }
            } else if let Some(celsius) = temperature_of(part) {
                if parts.temperature.replace(celsius).is_some() {
                    bail!("corner name {name} states its temperature twice");
                }
            } else if let Some(volts) = supply_of(part) {
                if parts.supply.replace(volts).is_some() {
                    bail!("corner name {name} states its supply twice");
                }
            }
        }
        Ok(parts)
    }
}

/// `125C` is 125 C and `m40C` is -40 C.
fn temperature_of(part: &str) -> Option<f64> {
    let digits = part.strip_suffix('C')?;
    let (sign, digits) = match digits.strip_prefix('m') {
        Some(rest) => (-1.0, rest),
        None => (1.0, digits),
    };
    decimal(digits, 'p').map(|value| sign * value)
}

/// `1v08` is 1.08 V.
fn supply_of(part: &str) -> Option<f64> {
    part.contains('v').then(|| decimal(part, 'v')).flatten()
}

/// Digits with `point` in place of a decimal point, at most one.
fn decimal(text: &str, point: char) -> Option<f64> {
    let (whole, fraction) = text.split_once(point).unwrap_or((text, ""));
    let digits = |s: &str| s.chars().all(|c| c.is_ascii_digit());
    if whole.is_empty() || !digits(whole) || !digits(fraction) || (text.contains(point) && fraction.is_empty()) {
        return None;
    }
    format!("{whole}.{fraction}0").parse().ok()
}

fn temperature_part(celsius: f64) -> String {
    let magnitude = format!("{}", celsius.abs()).replace('.', "p");
    if celsius < 0.0 { format!("m{magnitude}C") } else { format!("{magnitude}C") }
}

fn supply_part(volts: f64) -> String {
    format!("{volts:.2}").replace('.', "v")
}

/// The caveat of a corner at `temperature`, if its models are extrapolated there.
pub fn caveat_at(temperature: f64) -> Option<String> {
    (temperature > QUALIFIED_MAX_C).then(|| {
        format!("models extrapolated above {QUALIFIED_MAX_C} C: the kit's models are qualified up to {QUALIFIED_MAX_C} C and this corner runs them at {temperature} C")
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;

    const HOT: &str = "name = \"ss_125C_1v08\"\nmos = \"mos_ss\"\ntemperature = 125\nsupply_fraction = 0.9\nready = true\n";

    #[test]
    fn supply_is_the_fraction_of_the_nominal() {
        let corner = Corner::parse(HOT, 1.2).unwrap();
        assert!((corner.vdd - 1.08).abs() < 1e-12);
        assert_eq!(corner.process, "ss");
        assert!(!corner.extrapolated());
    }

    #[test]
    fn above_the_qualified_range_is_extrapolated() {
        let text = HOT.replace("125", "150");
        let corner = Corner::parse(&text, 1.2).unwrap();
        assert!(corner.caveat().unwrap().contains("extrapolated above 125 C"));
    }

    #[test]
    fn garbled_corner_files_fail() {
        assert!(Corner::parse("name = \"x\"\n", 1.2).is_err());
        assert!(Corner::parse(&HOT.replace("mos_ss", "mos_xx"), 1.2).is_err());
        assert!(Corner::parse(&HOT.replace("0.9", "\"0.9\""), 1.2).is_err());
        assert!(Corner::parse(&format!("{HOT}extra = 1\n"), 1.2).is_err());
        assert!(Corner::parse(&HOT.replace("0.9", "9"), 1.2).is_err());
    }

    #[test]
    fn name_parts_agree_with_the_values() {
        assert!(Corner::parse(&HOT.replace("ss_125C_1v08", "ss_m40C_1v08"), 1.2).is_err());
        assert!(Corner::parse(&HOT.replace("temperature = 125", "temperature = 124"), 1.2).is_err());
        assert!(Corner::parse(&HOT.replace("0.9", "0.91"), 1.2).is_err());
        assert!(Corner::parse(&HOT.replace("mos_ss", "mos_ff"), 1.2).is_err());
        assert!(Corner::parse(&HOT.replace("ss_125C_1v08", "ss_125C_125C_1v08"), 1.2).is_err());
        let cold = HOT.replace("ss_125C_1v08", "ss_m40C_1v08").replace("125", "-40");
        assert_eq!(Corner::parse(&cold, 1.2).unwrap().temperature, -40.0);
        let half = HOT.replace("ss_125C_1v08", "ss_27p5C_1v08").replace("125", "27.5");
        assert_eq!(Corner::parse(&half, 1.2).unwrap().temperature, 27.5);
        assert!(Corner::parse(&HOT.replace("ss_125C_1v08", "c"), 1.2).is_ok());
    }

    #[test]
    fn name_parts_are_read() {
        assert_eq!(temperature_of("m40C"), Some(-40.0));
        assert_eq!(temperature_of("27p5C"), Some(27.5));
        assert_eq!(supply_of("1v08"), Some(1.08));
        for other in ["C", "mC", "40", "m40", "4p0pC", "40pC", "v08", "1v", "1v0v8", "x1v08"] {
            assert_eq!((temperature_of(other), supply_of(other)), (None, None), "{other}");
        }
        assert_eq!((temperature_part(-40.0), temperature_part(125.0), supply_part(1.08)), ("m40C".into(), "125C".into(), "1v08".into()));
    }

    #[test]
    fn ready_is_read_as_written() {
        assert!(Corner::parse(HOT, 1.2).unwrap().ready);
        assert!(!Corner::parse(&HOT.replace("ready = true", "ready = false"), 1.2).unwrap().ready);
    }

    #[test]
    fn a_missing_ready_fails() {
        let error = format!("{:#}", Corner::parse(&HOT.replace("ready = true\n", ""), 1.2).unwrap_err());
        assert!(error.contains("ready"), "{error}");
    }

    #[test]
    fn a_garbled_ready_fails() {
        for garbled in ["ready = \"true\"", "ready = 1", "ready = yes", "ready = True", "ready ="] {
            assert!(Corner::parse(&HOT.replace("ready = true", garbled), 1.2).is_err(), "{garbled} was taken");
        }
    }

    #[test]
    fn the_project_corners_say_whether_they_are_ready() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("corners");
        for (name, ready) in [("ss_125C_1v08", true), ("ss_m40C_1v08", true), ("ss_150C_1v08", true)] {
            let text = fs::read_to_string(folder.join(format!("{name}.toml"))).unwrap();
            assert_eq!(Corner::parse(&text, 1.2).unwrap().ready, ready, "{name}");
        }
    }
}
