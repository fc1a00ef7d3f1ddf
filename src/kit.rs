use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

pub const KIT: &str = "ihp-sg13g2";
pub const NOMINAL_LIBERTY: &str = "sg13g2_stdcell_typ_1p20V_25C.lib";
pub const NOMINAL_VOLTAGE: f64 = 1.2;

/// Highest temperature at which the kit's models are qualified.
pub const QUALIFIED_MAX_C: f64 = 125.0;

#[derive(Clone, Debug)]
pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    pub fn from_env() -> Result<Kit> {
        let pdk_root = std::env::var("PDK_ROOT").map_err(|_| anyhow!("PDK_ROOT is not set"))?;
        Kit::at(Path::new(&pdk_root).join(KIT))
    }

    pub fn at(root: PathBuf) -> Result<Kit> {
        if !root.is_dir() {
            bail!("kit folder {} is missing", root.display());
        }
        Ok(Kit { root })
    }

    pub fn models(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/models")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/.spiceinit")
    }

    pub fn cell_spice(&self) -> PathBuf {
        self.root.join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    }

    pub fn liberty(&self, name: &str) -> PathBuf {
        self.root.join("libs.ref/sg13g2_stdcell/lib").join(name)
    }

    /// Sections opened by `.lib NAME` in one of the kit's corner model files.
    pub fn model_sections(&self, file: &str) -> Result<Vec<String>> {
        let path = self.models().join(file);
        let text = crate::input::read_text(&path, "model file")?;
        Ok(library_sections(&text))
    }

    /// Nominal supply stated by the header of the named typical library.
    pub fn nominal_voltage(&self) -> Result<f64> {
        let path = self.liberty(NOMINAL_LIBERTY);
        let text = fs::read_to_string(&path)
            .with_context(|| format!("nominal library {} is missing", path.display()))?;
        nominal_from_header(&text).with_context(|| format!("reading {}", path.display()))
    }

    /// Port order of every subcircuit in the kit's cell netlist.
    pub fn subcircuits(&self) -> Result<BTreeMap<String, Vec<String>>> {
        let path = self.cell_spice();
        let text = fs::read_to_string(&path)
            .with_context(|| format!("cell netlist {} is missing", path.display()))?;
        Ok(subcircuit_ports(&text))
    }
}

pub fn nominal_from_header(text: &str) -> Result<f64> {
    // the header ends where the first cell group starts
    let header = text.split("\n  cell (").next().unwrap_or(text);
    let mut found = None;
    for line in header.lines() {
        let line = line.trim();
        if let Some(rest) = line.strip_prefix("nom_voltage") {
            let value = rest
                .trim_start()
                .strip_prefix(':')
                .ok_or_else(|| anyhow!("garbled nom_voltage line: {line}"))?
                .trim()
                .trim_end_matches(';')
                .trim();
            let volts: f64 = value
                .parse()
                .map_err(|_| anyhow!("garbled nom_voltage value: {line}"))?;
            if found.is_some() {
                bail!("nom_voltage is stated twice");
            }
            found = Some(volts);
        }
    }
    let volts = found.ok_or_else(|| anyhow!("no nom_voltage in the library header"))?;
    if (volts - NOMINAL_VOLTAGE).abs() > 1e-9 {
        bail!("nom_voltage is {volts} V, expected {NOMINAL_VOLTAGE} V");
    }
    Ok(volts)
}

pub fn subcircuit_ports(text: &str) -> BTreeMap<String, Vec<String>> {
    let mut cells = BTreeMap::new();
    for line in text.lines() {
        let mut words = line.split_whitespace();
        if words.next().map(|w| w.eq_ignore_ascii_case(".subckt")) == Some(true) {
            if let Some(name) = words.next() {
                cells.insert(name.to_string(), words.map(str::to_string).collect());
            }
        }
    }
    cells
}

/// Section names of a SPICE model library. A `.lib` line with a file and a
/// section loads that section and opens none, so only one-word lines count.
pub fn library_sections(text: &str) -> Vec<String> {
    let mut sections = Vec::new();
    for line in text.lines() {
        let mut words = line.split_whitespace();
        if words.next().map(|w| w.eq_ignore_ascii_case(".lib")) == Some(true) {
            if let (Some(name), None) = (words.next(), words.next()) {
                sections.push(name.to_string());
            }
        }
    }
    sections
}

/// Reads a cell list: one name a line, `#` starts a comment.
pub fn read_cell_list(path: &Path, known: &[String], kit_cells: &BTreeMap<String, Vec<String>>) -> Result<Vec<String>> {
    let text = crate::input::read_text(path, "cell list")?;
    let mut cells = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let name = line.split('#').next().unwrap_or("").trim();
        if name.is_empty() {
            continue;
        }
        if name.split_whitespace().count() != 1 {
            bail!("{}:{}: one cell name a line", path.display(), number + 1);
        }
        if !known.iter().any(|k| k == name) {
            bail!("{}:{}: {name} is not a cell Nejit characterises", path.display(), number + 1);
        }
        if !kit_cells.contains_key(name) {
            bail!("{}:{}: {name} is not in the kit's SPICE netlist", path.display(), number + 1);
        }
        if cells.iter().any(|c| c == name) {
            bail!("{}:{}: {name} is listed twice", path.display(), number + 1);
        }
        cells.push(name.to_string());
    }
    if cells.is_empty() {
        bail!("cell list {} names no cell", path.display());
    }
    Ok(cells)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn nominal_is_read_from_the_header() {
        let text = "library (x) {\n  nom_voltage : 1.2;\n  cell (a) {\n  nom_voltage : 1.5;\n";
        assert_eq!(nominal_from_header(text).unwrap(), 1.2);
    }

    #[test]
    fn another_nominal_is_an_error() {
        let text = "library (x) {\n  nom_voltage : 1.5;\n}\n";
        let error = nominal_from_header(text).unwrap_err().to_string();
        assert!(error.contains("1.5"), "{error}");
    }

    #[test]
    fn missing_or_garbled_nominal_is_an_error() {
        assert!(nominal_from_header("library (x) {\n}\n").is_err());
        assert!(nominal_from_header("library (x) {\n  nom_voltage : 1.2.0;\n}\n").is_err());
        assert!(nominal_from_header("library (x) {\n  nom_voltage 1.2;\n}\n").is_err());
    }

    #[test]
    fn missing_nominal_library_is_an_error() {
        let dir = tempfile::tempdir().unwrap();
        let kit = Kit::at(dir.path().to_path_buf()).unwrap();
        assert!(kit.nominal_voltage().unwrap_err().to_string().contains("missing"));
    }

    #[test]
    fn sections_are_the_one_word_lib_lines() {
        let text = "* corners\n.LIB dio_tt    \n.include diodes.lib\n.ENDL dio_tt\n.lib dio_ss\n.lib 'other.lib' dio_ff\n.endl\n";
        assert_eq!(library_sections(text), ["dio_tt", "dio_ss"]);
    }

    #[test]
    fn cell_list_rejects_unknown_and_missing_cells() {
        let dir = tempfile::tempdir().unwrap();
        let list = dir.path().join("cells.list");
        let mut kit_cells = BTreeMap::new();
        kit_cells.insert("sg13g2_dfrbp_1".to_string(), vec![]);
        let known = ["sg13g2_dfrbp_1".to_string(), "sg13g2_lgcp_1".to_string()];

        fs::write(&list, "sg13g2_dfrbp_1 # flop\n").unwrap();
        assert_eq!(read_cell_list(&list, &known, &kit_cells).unwrap(), vec!["sg13g2_dfrbp_1"]);

        fs::write(&list, "sg13g2_inv_1\n").unwrap();
        assert!(read_cell_list(&list, &known, &kit_cells).is_err());

        fs::write(&list, "sg13g2_lgcp_1\n").unwrap();
        let error = read_cell_list(&list, &known, &kit_cells).unwrap_err().to_string();
        assert!(error.contains("kit's SPICE"), "{error}");

        assert!(read_cell_list(&dir.path().join("none.list"), &known, &kit_cells).is_err());
    }
}
