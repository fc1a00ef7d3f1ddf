use crate::kit::{Kit, QUALIFIED_MAX_C};
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::fs;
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
        let text = fs::read_to_string(path)
            .with_context(|| format!("corner file {} is missing", path.display()))?;
        let nominal = kit.nominal_voltage()?;
        Corner::parse(&text, nominal).with_context(|| format!("corner file {}", path.display()))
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
        if file.name.is_empty() || file.name.contains(char::is_whitespace) {
            bail!("corner name {:?} is not a single word", file.name);
        }
        let vdd = (file.supply_fraction * nominal * 1e6).round() / 1e6;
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

    /// Model sections loaded by every deck, as sign-off loads them for this corner.
    pub fn model_lines(&self, kit: &Kit) -> String {
        let models = kit.models();
        let lib = |file: &str, section: &str| format!(".lib {} {section}\n", models.join(file).display());
        let mut text = String::new();
        text += &lib("cornerMOSlv.lib", &self.mos);
        text += &lib("cornerMOShv.lib", &self.mos);
        text += &lib("cornerRES.lib", "res_typ");
        text += &lib("cornerCAP.lib", "cap_typ");
        text += &lib("cornerHBT.lib", "hbt_typ");
        text += &lib("cornerDIO.lib", &format!("dio_{}", self.process));
        text
    }

    pub fn sections(&self) -> String {
        format!(
            "cornerMOSlv.lib {mos}, cornerMOShv.lib {mos}, cornerRES.lib res_typ, cornerCAP.lib cap_typ, cornerHBT.lib hbt_typ, cornerDIO.lib dio_{process}",
            mos = self.mos,
            process = self.process
        )
    }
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
