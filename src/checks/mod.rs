pub mod behaviour;
pub mod capacitance;
pub mod caveat;
pub mod constraints;
pub mod mapping;
pub mod paths;
pub mod power;
pub mod unseen;

use crate::corner::{caveat_at, Corner};
use crate::kit::Kit;
use crate::liberty::{self, Group};
use crate::pool::sha256;
use anyhow::{anyhow, bail, Context, Result};
use clap::{Args, Subcommand};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// What every check reads and writes.
#[derive(Args, Debug)]
pub struct Target {
    #[arg(long)]
    corner: PathBuf,
    /// folder holding CORNER/CELL.lib
    #[arg(long, default_value = "lib")]
    lib: PathBuf,
    /// report file to write
    #[arg(long)]
    report: Option<PathBuf>,
}

#[derive(Subcommand, Debug)]
pub enum Check {
    /// OpenSTA arrival times on a path netlist of the written cells against one ngspice run
    Paths {
        #[command(flatten)]
        target: Target,
    },
    /// delay, slew and constraint tables at fixed-seed points off their grids, against fresh runs
    Unseen {
        #[command(flatten)]
        target: Target,
        #[arg(long, default_value = "cells/all.list")]
        cells: PathBuf,
        /// points a table
        #[arg(long, default_value_t = 3)]
        points: usize,
    },
    /// every constraint table at its middle grid point, at the written limit plus and minus 1 ps
    Constraints {
        #[command(flatten)]
        target: Target,
        #[arg(long, default_value = "cells/all.list")]
        cells: PathBuf,
        /// largest time step in ps (default: the search decks' own)
        #[arg(long, default_value_t = constraints::TIME_STEP * 1e12)]
        max_step_ps: f64,
    },
    /// Yosys maps a small design onto the written files of a corner and proves it equal on the cells' Liberty behaviour
    Mapping {
        #[command(flatten)]
        target: Target,
        /// cells whose files the corner folder must hold
        #[arg(long, default_value = "cells/all.list")]
        cells: PathBuf,
    },
    /// pin capacitance of every input by a resistor-driven step, against the written values
    Capacitance {
        #[command(flatten)]
        target: Target,
        #[arg(long, default_value = "cells/all.list")]
        cells: PathBuf,
        /// folder that receives CORNER/CELL.lib with the effective capacitances
        #[arg(long)]
        effective: Option<PathBuf>,
        /// ohms between the step and the pin
        #[arg(long, default_value_t = capacitance::OHMS)]
        ohms: f64,
    },
    /// internal energy and leakage of the written Liberty against second simulations
    Power {
        #[command(flatten)]
        target: Target,
        #[arg(long, default_value = "cells/all.list")]
        cells: PathBuf,
    },
}

pub fn run(kit: &Kit, check: Check, build: &Path, jobs: Option<usize>) -> Result<()> {
    match check {
        Check::Paths { target: t } => paths::run(kit, &t.corner, &t.lib, t.report.as_deref(), build, jobs),
        Check::Unseen { target: t, cells, points } => unseen::run(kit, &t.corner, &cells, &t.lib, t.report.as_deref(), build, jobs, points),
        Check::Mapping { target: t, cells } => mapping::run(kit, &t.corner, &t.lib, &cells, t.report.as_deref(), build, jobs),
        Check::Capacitance { target: t, cells, effective, ohms } => {
            let options = capacitance::Options { cells: &cells, lib: &t.lib, report: t.report.as_deref(), effective: effective.as_deref(), ohms };
            capacitance::run(kit, &t.corner, options, build, jobs)
        }
        Check::Constraints { target: t, cells, max_step_ps } => constraints::run(kit, &t.corner, &cells, &t.lib, t.report.as_deref(), build, jobs, max_step_ps * 1e-12),
        Check::Power { target: t, cells } => power::run(kit, &t.corner, &t.lib, &cells, t.report.as_deref(), build, jobs),
    }
}

/// The checks that write a report, named as their command and their report
/// file `reports/KIND_CORNER.txt`.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Unseen,
    Constraints,
    Paths,
    Capacitance,
    Power,
    Mapping,
}

impl Kind {
    pub const ALL: [Kind; 6] = [Kind::Unseen, Kind::Constraints, Kind::Paths, Kind::Capacitance, Kind::Power, Kind::Mapping];

    pub fn name(self) -> &'static str {
        match self {
            Kind::Unseen => "unseen",
            Kind::Constraints => "constraints",
            Kind::Paths => "paths",
            Kind::Capacitance => "capacitance",
            Kind::Power => "power",
            Kind::Mapping => "mapping",
        }
    }

    pub fn report_file(self, corner: &str) -> String {
        format!("{}_{corner}.txt", self.name())
    }
}

/// The opening lines of every check report: the command, the corner, each
/// Liberty file read with its sha256, and the caveat of an extrapolated corner.
pub fn header(command: &str, corner: &Corner, checked: &[(String, String)]) -> String {
    let mut text = format!("# made by: {command}\n# corner {} ({} V, {} C)\n", corner.name, corner.vdd, corner.temperature);
    for (file, digest) in checked {
        text += &format!("# checked {file} sha256 {digest}\n");
    }
    if let Some(caveat) = corner.caveat() {
        text += &format!("# {caveat}\n");
    }
    text
}

/// The last line of every check report, and whether it passes: only with at
/// least one figure and every figure within the bound.
pub fn verdict(kind: Kind, figures: usize, within: usize) -> (String, bool) {
    let pass = figures > 0 && within == figures;
    let line = format!("{}: {figures} figures, {within} within the bound: {}\n", kind.name(), if pass { "PASS" } else { "FAIL" });
    (line, pass)
}

/// Largest difference, in volts or degrees, between a header value and the
/// corner's. The writer prints the corner's own numbers, so any larger
/// difference means a file of another corner.
pub const HEADER_TOLERANCE: f64 = 1e-6;

/// Reads a written Liberty file, holds its header to the corner and adds its
/// file name and sha256 to `checked`.
pub fn read_liberty(path: &Path, corner: &Corner, checked: &mut Vec<(String, String)>) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("Liberty file {} is missing", path.display()))?;
    let name = path.file_name().ok_or_else(|| anyhow!("{} names no file", path.display()))?.to_string_lossy().to_string();
    let text = String::from_utf8(bytes).map_err(|_| anyhow!("{} is not text", path.display()))?;
    header_fits(&text, corner).with_context(|| format!("reading the header of {} at corner {}", path.display(), corner.name))?;
    checked.push((name, sha256(text.as_bytes())));
    Ok(text)
}

/// Reads the written file of every cell of a list in a corner folder. Every
/// missing file is named before any is read, and every file is read and its
/// header held to the corner before a check simulates anything.
pub fn read_cells(folder: &Path, cells: &[String], corner: &Corner, checked: &mut Vec<(String, String)>) -> Result<Vec<(String, PathBuf, String)>> {
    all_present(folder, cells)?;
    let mut read = Vec::new();
    for cell in cells {
        let path = folder.join(format!("{cell}.lib"));
        let text = read_liberty(&path, corner, checked)?;
        read.push((cell.clone(), path, text));
    }
    Ok(read)
}

/// Fails naming every cell of a list whose file the corner folder lacks.
pub fn all_present(folder: &Path, cells: &[String]) -> Result<()> {
    let missing: Vec<&str> = cells.iter().filter(|cell| !folder.join(format!("{cell}.lib")).is_file()).map(String::as_str).collect();
    if !missing.is_empty() {
        bail!("the Liberty file of {} listed cell(s) is missing from {}: {}", missing.len(), folder.display(), missing.join(", "));
    }
    Ok(())
}

/// Holds the nominal and default operating conditions of a Liberty file to
/// the corner, as `liberty::write_cell_library` writes them: process 1, the
/// corner's temperature and supply, each attribute once, and the default
/// operating conditions named after the corner.
pub fn header_fits(text: &str, corner: &Corner) -> Result<()> {
    let library = liberty::read(text)?;
    if library.kind != "library" {
        bail!("the file starts with a {} group, not a library", library.kind);
    }
    let place = "the library group";
    agrees(&library, place, "nom_process", 1.0)?;
    agrees(&library, place, "nom_temperature", corner.temperature)?;
    agrees(&library, place, "nom_voltage", corner.vdd)?;

    // default operating conditions
    let name = once(&library, place, "default_operating_conditions")?;
    if name != corner.name {
        bail!("default_operating_conditions is {name}, not the corner {}", corner.name);
    }
    let groups: Vec<&Group> = library.children("operating_conditions").filter(|g| g.args == [name]).collect();
    let group = match groups[..] {
        [group] => group,
        [] => bail!("no operating_conditions group is named {name}"),
        _ => bail!("{} operating_conditions groups are named {name}", groups.len()),
    };
    let place = format!("operating_conditions ({name})");
    agrees(group, &place, "process", 1.0)?;
    agrees(group, &place, "temperature", corner.temperature)?;
    agrees(group, &place, "voltage", corner.vdd)?;
    Ok(())
}

fn once<'a>(group: &'a Group, place: &str, name: &str) -> Result<&'a str> {
    let values: Vec<&str> = group.attributes.iter().filter(|(n, _)| n == name).map(|(_, v)| v.as_str()).collect();
    match values[..] {
        [value] => Ok(value),
        [] => bail!("{place} has no {name}"),
        _ => bail!("{place} gives {name} {} times", values.len()),
    }
}

fn agrees(group: &Group, place: &str, name: &str, expected: f64) -> Result<()> {
    let text = once(group, place, name)?;
    let value: f64 = text.parse().ok().filter(|v: &f64| v.is_finite()).ok_or_else(|| anyhow!("{place} gives {name} as {text:?}, which is not a number"))?;
    if (value - expected).abs() > HEADER_TOLERANCE {
        bail!("{place} gives {name} {value}, not {expected}");
    }
    Ok(())
}

/// Whether a committed report of `kind` stands for the Liberty files of a
/// corner folder (lib/CORNER) as they are now. It must start with its
/// command, name the folder's corner once, name every .lib file of the folder
/// once with the sha256 of the file as it is, name no other file, and end in
/// a passing verdict. CI checks a sample afresh and holds the other committed
/// files to their reports this way.
pub fn report_covers(kind: Kind, text: &str, folder: &Path) -> Result<()> {
    let corner = folder.file_name().and_then(|n| n.to_str()).ok_or_else(|| anyhow!("{} names no corner", folder.display()))?;
    let report = format!("the {} report", kind.name());
    let lines: Vec<&str> = text.lines().collect();

    // command
    let first = lines.first().ok_or_else(|| anyhow!("{report} is empty"))?;
    if !first.strip_prefix("# made by: ").is_some_and(|command| !command.trim().is_empty()) {
        bail!("{report} does not start with `# made by: COMMAND`: {first}");
    }
    if lines.iter().filter(|l| l.starts_with("# made by:")).count() > 1 {
        bail!("{report} names its command twice");
    }

    // corner
    let corner_lines: Vec<&str> = lines.iter().copied().filter(|l| l.starts_with("# corner ")).collect();
    let line = match corner_lines[..] {
        [line] => line,
        [] => bail!("{report} has no corner line"),
        _ => bail!("{report} has {} corner lines", corner_lines.len()),
    };
    let (name, temperature) = corner_line(line).ok_or_else(|| anyhow!("a garbled corner line in {report}: {line}"))?;
    if name != corner {
        bail!("{report} is of corner {name}, not {corner}");
    }
    if let Some(caveat) = caveat_at(temperature) {
        if !lines.contains(&format!("# {caveat}").as_str()) {
            bail!("{report} lacks the caveat of a corner at {temperature} C");
        }
    }

    // verdict
    let last = lines.last().copied().unwrap_or_default();
    let (figures, within, outcome) = verdict_line(kind, last)
        .ok_or_else(|| anyhow!("{report} does not end in `{}: N figures, N within the bound: PASS`: {last}", kind.name()))?;
    if outcome != "PASS" || figures == 0 || within != figures {
        bail!("{report} ends in {last}");
    }
    if lines.iter().filter(|l| verdict_line(kind, l).is_some()).count() > 1 {
        bail!("{report} holds more than one verdict line");
    }

    // files against the folder
    let mut checked = BTreeMap::new();
    for line in lines.iter().filter(|l| l.starts_with("# checked ")) {
        let words: Vec<&str> = line.split(' ').collect();
        match words[..] {
            ["#", "checked", file, "sha256", digest] if plain_file(file) && is_digest(digest) => {
                if checked.insert(file, digest).is_some() {
                    bail!("{report} names {file} twice");
                }
            }
            _ => bail!("a garbled file line in {report}: {line}"),
        }
    }
    let mut files = Vec::new();
    for entry in std::fs::read_dir(folder).with_context(|| format!("library folder {}", folder.display()))? {
        let path = entry?.path();
        if path.is_file() && path.extension().is_some_and(|e| e == "lib") {
            files.push(path);
        }
    }
    if files.is_empty() {
        bail!("{} holds no Liberty file", folder.display());
    }
    files.sort();
    for path in &files {
        let file = path.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
        let digest = sha256(&std::fs::read(path).with_context(|| format!("library {}", path.display()))?);
        match checked.remove(file.as_str()) {
            Some(written) if written == digest => {}
            Some(_) => bail!("{file} changed after {report} was made"),
            None => bail!("{file} is not in {report}"),
        }
    }
    if let Some(file) = checked.keys().next() {
        bail!("{report} names {file}, which is not in {}", folder.display());
    }
    Ok(())
}

/// Corner name and temperature of `# corner NAME (V V, T C)`.
fn corner_line(line: &str) -> Option<(&str, f64)> {
    let (name, rest) = line.strip_prefix("# corner ")?.split_once(" (")?;
    let (volts, celsius) = rest.strip_suffix(" C)")?.split_once(" V, ")?;
    let volts: f64 = volts.parse().ok()?;
    let temperature: f64 = celsius.parse().ok()?;
    let plain = !name.is_empty() && !name.contains(char::is_whitespace);
    (plain && volts.is_finite() && volts > 0.0 && temperature.is_finite()).then_some((name, temperature))
}

/// Figures, figures within the bound and PASS or FAIL of a verdict line.
fn verdict_line<'a>(kind: Kind, line: &'a str) -> Option<(usize, usize, &'a str)> {
    let rest = line.strip_prefix(kind.name())?.strip_prefix(": ")?;
    let (figures, rest) = rest.split_once(" figures, ")?;
    let (within, outcome) = rest.split_once(" within the bound: ")?;
    let count = |text: &str| text.bytes().all(|b| b.is_ascii_digit()).then(|| text.parse::<usize>().ok()).flatten();
    matches!(outcome, "PASS" | "FAIL").then_some(())?;
    Some((count(figures)?, count(within)?, outcome))
}

fn plain_file(name: &str) -> bool {
    name.ends_with(".lib") && name.len() > 4 && !name.contains('/')
}

fn is_digest(text: &str) -> bool {
    text.len() == 64 && text.bytes().all(|b| b.is_ascii_digit() || (b'a'..=b'f').contains(&b))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;

    const A: &str = "library (a) {}\n";
    const B: &str = "library (b) {}\n";

    fn corner(name: &str, temperature: f64) -> Corner {
        Corner::parse(&format!("name = \"{name}\"\nmos = \"mos_ss\"\ntemperature = {temperature}\nsupply_fraction = 0.9\nready = true\n"), 1.2).unwrap()
    }

    /// A corner folder holding `files`, inside a temporary folder.
    fn folder(corner: &str, files: &[(&str, &str)]) -> (tempfile::TempDir, PathBuf) {
        let root = tempfile::tempdir().unwrap();
        let folder = root.path().join(corner);
        fs::create_dir(&folder).unwrap();
        for (name, body) in files {
            fs::write(folder.join(name), body).unwrap();
        }
        (root, folder)
    }

    fn report(kind: Kind, corner: &Corner, files: &[(&str, &str)]) -> String {
        let checked: Vec<(String, String)> = files.iter().map(|(name, body)| (name.to_string(), sha256(body.as_bytes()))).collect();
        let (verdict, _) = verdict(kind, 4, 4);
        format!("{}\nbody\n{verdict}", header("nejit check", corner, &checked))
    }

    #[test]
    fn a_report_covers_exactly_the_files_it_checked() {
        let files = [("a.lib", A), ("b.lib", B)];
        let (_root, lib) = folder("ss_125C_1v08", &files);
        let text = report(Kind::Unseen, &corner("ss_125C_1v08", 125.0), &files);
        report_covers(Kind::Unseen, &text, &lib).unwrap();

        // a changed, a missing and an extra file
        fs::write(lib.join("a.lib"), "library (a) { }\n").unwrap();
        assert!(format!("{:#}", report_covers(Kind::Unseen, &text, &lib).unwrap_err()).contains("a.lib changed"));
        fs::write(lib.join("a.lib"), A).unwrap();
        fs::remove_file(lib.join("b.lib")).unwrap();
        assert!(format!("{:#}", report_covers(Kind::Unseen, &text, &lib).unwrap_err()).contains("names b.lib, which is not in"));
        fs::write(lib.join("b.lib"), B).unwrap();
        fs::write(lib.join("c.lib"), B).unwrap();
        assert!(format!("{:#}", report_covers(Kind::Unseen, &text, &lib).unwrap_err()).contains("c.lib is not in the unseen report"));
        fs::remove_file(lib.join("c.lib")).unwrap();
        report_covers(Kind::Unseen, &text, &lib).unwrap();

        // files other than Liberty are no concern of the report
        fs::write(lib.join("notes.txt"), "x").unwrap();
        report_covers(Kind::Unseen, &text, &lib).unwrap();
    }

    #[test]
    fn an_empty_or_absent_folder_is_covered_by_nothing() {
        let (_root, lib) = folder("ss_125C_1v08", &[]);
        let text = report(Kind::Paths, &corner("ss_125C_1v08", 125.0), &[]);
        assert!(report_covers(Kind::Paths, &text, &lib).is_err());
        fs::remove_dir(&lib).unwrap();
        assert!(report_covers(Kind::Paths, &text, &lib).is_err());
    }

    #[test]
    fn another_corner_or_another_check_does_not_cover() {
        let files = [("a.lib", A), ("b.lib", B)];
        let (_root, lib) = folder("ss_m40C_1v08", &files);
        let own = report(Kind::Power, &corner("ss_m40C_1v08", -40.0), &files);
        report_covers(Kind::Power, &own, &lib).unwrap();

        let other = report(Kind::Power, &corner("ss_125C_1v08", 125.0), &files);
        assert!(format!("{:#}", report_covers(Kind::Power, &other, &lib).unwrap_err()).contains("of corner ss_125C_1v08, not ss_m40C_1v08"));
        let other = report(Kind::Mapping, &corner("ss_m40C_1v08", -40.0), &files);
        assert!(report_covers(Kind::Power, &other, &lib).is_err());
    }

    #[test]
    fn the_corner_line_is_needed_once_and_whole() {
        let files = [("a.lib", A)];
        let (_root, lib) = folder("ss_125C_1v08", &files);
        let text = report(Kind::Constraints, &corner("ss_125C_1v08", 125.0), &files);
        let line = "# corner ss_125C_1v08 (1.08 V, 125 C)\n";
        assert!(text.contains(line));
        for garbled in [
            "",
            "# corner ss_125C_1v08 (1.08 V, 125 C); bound 5 %\n",
            "# corner ss_125C_1v08 (1.08 V)\n",
            "# corner ss_125C_1v08 (one V, 125 C)\n",
            "# corner  (1.08 V, 125 C)\n",
        ] {
            assert!(report_covers(Kind::Constraints, &text.replace(line, garbled), &lib).is_err(), "{garbled:?}");
        }
        let twice = text.replace(line, &format!("{line}{line}"));
        assert!(format!("{:#}", report_covers(Kind::Constraints, &twice, &lib).unwrap_err()).contains("2 corner lines"));
    }

    #[test]
    fn an_extrapolated_corner_keeps_its_caveat() {
        let files = [("a.lib", A)];
        let (_root, lib) = folder("ss_150C_1v08", &files);
        let hot = corner("ss_150C_1v08", 150.0);
        let text = report(Kind::Capacitance, &hot, &files);
        report_covers(Kind::Capacitance, &text, &lib).unwrap();
        let caveat = format!("# {}\n", hot.caveat().unwrap());
        assert!(format!("{:#}", report_covers(Kind::Capacitance, &text.replace(&caveat, ""), &lib).unwrap_err()).contains("caveat"));
    }

    #[test]
    fn only_a_whole_pass_covers() {
        let files = [("a.lib", A), ("b.lib", B)];
        let (_root, lib) = folder("ss_125C_1v08", &files);
        let text = report(Kind::Unseen, &corner("ss_125C_1v08", 125.0), &files);
        let last = "unseen: 4 figures, 4 within the bound: PASS\n";
        assert!(text.ends_with(last));
        for ending in [
            "unseen: 4 figures, 3 within the bound: FAIL\n",
            "unseen: 4 figures, 4 within the bound: FAIL\n",
            "unseen: 4 figures, 3 within the bound: PASS\n",
            "unseen: 3 figures, 4 within the bound: PASS\n",
            "unseen: 0 figures, 0 within the bound: PASS\n",
            "unseen: 4 figures, four within the bound: PASS\n",
            "unseen: +4 figures, +4 within the bound: PASS\n",
            "unseen: 4 figures, 4 within the bound: pass\n",
            "unseen points: 4 checked, 4 within the bound: PASS\n",
            "power: 4 figures, 4 within the bound: PASS\n",
            "",
            "unseen: 4 figures, 4 within the bound: PASS\n\n",
        ] {
            assert!(report_covers(Kind::Unseen, &text.replace(last, ending), &lib).is_err(), "{ending:?}");
        }
        let twice = text.replace("body\n", last);
        assert!(report_covers(Kind::Unseen, &twice, &lib).is_err());
    }

    #[test]
    fn file_lines_must_read_whole_and_once() {
        let files = [("a.lib", A), ("b.lib", B)];
        let (_root, lib) = folder("ss_125C_1v08", &files);
        let text = report(Kind::Paths, &corner("ss_125C_1v08", 125.0), &files);
        let (a, b) = (sha256(A.as_bytes()), sha256(B.as_bytes()));
        let line = format!("# checked a.lib sha256 {a}\n");
        for garbled in [
            format!("# checked a.lib md5 {a}\n"),
            format!("# checked a.lib sha256 {}\n", &a[..63]),
            format!("# checked a.lib sha256 {}\n", a.to_uppercase()),
            format!("# checked a.lib sha256 {a} extra\n"),
            format!("# checked lib/ss_125C_1v08/a.lib sha256 {a}\n"),
            format!("# checked a.lib  sha256 {a}\n"),
        ] {
            let error = format!("{:#}", report_covers(Kind::Paths, &text.replace(&line, &garbled), &lib).unwrap_err());
            assert!(error.contains("garbled file line"), "{garbled:?}: {error}");
        }
        let error = format!("{:#}", report_covers(Kind::Paths, &text.replace(&line, ""), &lib).unwrap_err());
        assert!(error.contains("a.lib is not in the paths report"), "{error}");
        let twice = text.replace(&line, &format!("{line}{line}"));
        assert!(format!("{:#}", report_covers(Kind::Paths, &twice, &lib).unwrap_err()).contains("names a.lib twice"));
        let swapped = text.replace(&a, "SWAP").replace(&b, &a).replace("SWAP", &b);
        assert!(report_covers(Kind::Paths, &swapped, &lib).is_err());
    }

    #[test]
    fn the_command_comes_first_and_once() {
        let files = [("a.lib", A)];
        let (_root, lib) = folder("ss_125C_1v08", &files);
        let text = report(Kind::Mapping, &corner("ss_125C_1v08", 125.0), &files);
        assert!(report_covers(Kind::Mapping, "", &lib).is_err());
        assert!(report_covers(Kind::Mapping, &text.replacen("# made by: nejit check\n", "", 1), &lib).is_err());
        assert!(report_covers(Kind::Mapping, &text.replacen("# made by: nejit check\n", "# made by: \n", 1), &lib).is_err());
        assert!(report_covers(Kind::Mapping, &text.replacen("# made by: nejit check\n", "nejit check\n", 1), &lib).is_err());
        assert!(report_covers(Kind::Mapping, &format!("{text}# made by: nejit check\nmapping: 4 figures, 4 within the bound: PASS\n"), &lib).is_err());
    }

    #[test]
    fn a_verdict_passes_only_whole() {
        assert_eq!(verdict(Kind::Paths, 46, 46), ("paths: 46 figures, 46 within the bound: PASS\n".to_string(), true));
        assert_eq!(verdict(Kind::Paths, 46, 45), ("paths: 46 figures, 45 within the bound: FAIL\n".to_string(), false));
        assert!(!verdict(Kind::Paths, 45, 46).1);
        assert!(!verdict(Kind::Paths, 0, 0).1);
        for kind in Kind::ALL {
            let (line, _) = verdict(kind, 3, 3);
            assert_eq!(verdict_line(kind, line.trim_end()), Some((3, 3, "PASS")));
        }
    }

    #[test]
    fn a_header_reads_back() {
        let hot = corner("ss_150C_1v08", 150.0);
        let text = header("nejit check power", &hot, &[("a.lib".into(), sha256(A.as_bytes()))]);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "# made by: nejit check power");
        assert_eq!(corner_line(lines[1]), Some(("ss_150C_1v08", 150.0)));
        assert!(lines[2].starts_with("# checked a.lib sha256 ") && lines[3].starts_with("# models extrapolated above 125 C"));
        assert_eq!(corner_line("# corner ss_m40C_1v08 (1.08 V, -40 C)"), Some(("ss_m40C_1v08", -40.0)));
    }

    #[test]
    fn a_read_file_is_noted_by_name_and_digest() {
        let header = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/headers/header.lib")).unwrap();
        let (_root, lib) = folder("ss_125C_1v08", &[("a.lib", &header), ("b.lib", A)]);
        let hot = corner("ss_125C_1v08", 125.0);
        let mut checked = Vec::new();
        assert_eq!(read_liberty(&lib.join("a.lib"), &hot, &mut checked).unwrap(), header);
        assert_eq!(checked, [("a.lib".to_string(), sha256(header.as_bytes()))]);

        // no header, no file, another corner
        assert!(format!("{:#}", read_liberty(&lib.join("b.lib"), &hot, &mut checked).unwrap_err()).contains("has no nom_process"));
        assert!(read_liberty(&lib.join("c.lib"), &hot, &mut checked).is_err());
        assert!(read_liberty(&lib.join("a.lib"), &corner("ss_m40C_1v08", -40.0), &mut checked).is_err());
        assert_eq!(checked.len(), 1);
    }

    #[test]
    fn every_missing_cell_is_named_before_any_file_is_read() {
        let header = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/headers/header.lib")).unwrap();
        let (_root, lib) = folder("ss_125C_1v08", &[("a.lib", &header), ("c.lib", A)]);
        let hot = corner("ss_125C_1v08", 125.0);
        let cells = ["b", "a", "c", "d"].map(String::from);
        let mut checked = Vec::new();
        let error = format!("{:#}", read_cells(&lib, &cells, &hot, &mut checked).unwrap_err());
        assert!(error.starts_with("the Liberty file of 2 listed cell(s) is missing from ") && error.ends_with(": b, d"), "{error}");
        assert!(checked.is_empty());

        // a listed file without its header
        let error = format!("{:#}", read_cells(&lib, &cells[1..3], &hot, &mut checked).unwrap_err());
        assert!(error.contains("c.lib"), "{error}");
        let read = read_cells(&lib, &cells[1..2], &hot, &mut checked).unwrap();
        assert_eq!(read, [("a".to_string(), lib.join("a.lib"), header.clone())]);
    }
}
