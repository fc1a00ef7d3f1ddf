use crate::corner::Corner;
use crate::kit::Kit;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

const SCRIPT: &str = include_str!("../../synth/map.tcl");
const DESIGN: &str = include_str!("../../tests/cases/mapping/design.sv");
const EXPECTED: &str = include_str!("../../tests/cases/mapping/expected.txt");
const YOSYS_LIMIT: Duration = Duration::from_secs(300);

#[derive(Debug, PartialEq)]
pub struct Row {
    pub cell: String,
    pub expected: usize,
    pub mapped: usize,
}

#[derive(Debug)]
pub struct Outcome {
    pub rows: Vec<Row>,
    pub problems: Vec<String>,
}

pub fn run(kit: &Kit, corner_file: &Path, lib: &Path, report: Option<&Path>, build: &Path) -> Result<()> {
    let corner = Corner::load(corner_file, kit)?;
    let folder = lib.join(&corner.name);
    let mut command = format!("nejit check mapping --corner {} --lib {}", corner_file.display(), lib.display());
    if let Some(path) = report {
        write!(command, " --report {}", path.display())?;
    }

    let mut text = format!("{command}: corner {}\n", corner.name);
    let result = map_and_count(&folder, &build.join("mapping").join(&corner.name));
    match &result {
        Ok((libraries, outcome)) => {
            let names: Vec<String> = libraries.iter().map(|p| p.display().to_string()).collect();
            writeln!(text, "liberty {}", names.join(" "))?;
            text += &render(outcome);
        }
        Err(error) => writeln!(text, "fail: {error:#}")?,
    }

    print!("{text}");
    if let Some(path) = report {
        if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
            fs::create_dir_all(parent)?;
        }
        fs::write(path, &text).with_context(|| format!("writing {}", path.display()))?;
    }

    let (_, outcome) = result?;
    if !outcome.problems.is_empty() {
        bail!("the mapping check failed at {} with {} problem(s)", corner.name, outcome.problems.len());
    }
    Ok(())
}

fn map_and_count(folder: &Path, work: &Path) -> Result<(Vec<PathBuf>, Outcome)> {
    let libraries = liberty_files(folder)?;
    let expected = parse_expected(EXPECTED).context("expected counts of the mapping design")?;

    let mut texts = Vec::new();
    for path in &libraries {
        texts.push(fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?);
    }
    let present = library_cells(&texts);
    let absent: Vec<&str> = expected.keys().filter(|c| !present.contains_key(*c)).map(String::as_str).collect();

    fs::create_dir_all(work).with_context(|| format!("run folder {}", work.display()))?;
    let started = Instant::now();
    let log = match yosys(work, &libraries) {
        Err(error) if !absent.is_empty() => {
            return Err(error.context(format!("no Liberty file of {} has {}", folder.display(), absent.join(", "))))
        }
        other => other?,
    };
    println!("yosys ran for {:.2} s", started.elapsed().as_secs_f64());

    let stat_path = work.join("stat.txt");
    let stat = fs::read_to_string(&stat_path).with_context(|| format!("yosys wrote no {}", stat_path.display()))?;
    let mut outcome = judge(&expected, &stat, &log)?;
    for cell in absent {
        outcome.problems.push(format!("no Liberty file of {} has {cell}", folder.display()));
    }
    for (cell, groups) in present.iter().filter(|(_, &n)| n > 1) {
        outcome.problems.push(format!("{cell} is defined {groups} times in the Liberty files of {}", folder.display()));
    }
    Ok((libraries, outcome))
}

pub fn liberty_files(folder: &Path) -> Result<Vec<PathBuf>> {
    let entries = fs::read_dir(folder).with_context(|| format!("Liberty folder {} is missing", folder.display()))?;
    let mut files = Vec::new();
    for entry in entries {
        let path = entry?.path();
        if path.is_file() && path.extension().is_some_and(|e| e == "lib") {
            files.push(path);
        }
    }
    files.sort();
    if files.is_empty() {
        bail!("no Liberty file in {}", folder.display());
    }
    Ok(files)
}

/// How often each cell name opens a `cell (NAME)` group.
pub fn library_cells(texts: &[String]) -> BTreeMap<String, usize> {
    let mut cells = BTreeMap::new();
    for line in texts.iter().flat_map(|t| t.lines()) {
        let Some(rest) = line.trim_start().strip_prefix("cell") else { continue };
        let Some(rest) = rest.trim_start().strip_prefix('(') else { continue };
        if let Some((name, _)) = rest.split_once(')') {
            *cells.entry(name.trim().trim_matches('"').to_string()).or_default() += 1;
        }
    }
    cells
}

fn yosys(work: &Path, libraries: &[PathBuf]) -> Result<String> {
    let script = work.join("map.tcl");
    let design = work.join("design.sv");
    let stat = work.join("stat.txt");
    let netlist = work.join("mapped.v");
    let log = work.join("yosys.log");
    fs::write(&script, SCRIPT)?;
    fs::write(&design, DESIGN)?;

    // stale results of an earlier run must not be counted
    for old in [&stat, &netlist, &log] {
        match fs::remove_file(old) {
            Err(e) if e.kind() != ErrorKind::NotFound => return Err(e).with_context(|| format!("removing {}", old.display())),
            _ => {}
        }
    }

    let liberty: Vec<String> = libraries.iter().map(|p| p.display().to_string()).collect();
    let mut child = Command::new("yosys")
        .arg("-l")
        .arg(&log)
        .arg("-c")
        .arg(&script)
        .env("NEJIT_DESIGN", &design)
        .env("NEJIT_LIBERTY", liberty.join("\n"))
        .env("NEJIT_STAT", &stat)
        .env("NEJIT_NETLIST", &netlist)
        .stdin(Stdio::null())
        .stdout(fs::File::create(work.join("yosys.out"))?)
        .stderr(fs::File::create(work.join("yosys.err"))?)
        .spawn()
        .map_err(|e| match e.kind() {
            ErrorKind::NotFound => anyhow!("yosys is not on PATH"),
            _ => anyhow!("starting yosys: {e}"),
        })?;

    let deadline = Instant::now() + YOSYS_LIMIT;
    let status = loop {
        if let Some(status) = child.try_wait()? {
            break status;
        }
        if Instant::now() > deadline {
            child.kill()?;
            child.wait()?;
            bail!("yosys timed out after {} s", YOSYS_LIMIT.as_secs());
        }
        std::thread::sleep(Duration::from_millis(50));
    };

    let text = fs::read_to_string(&log).ok();
    let error = text.as_deref().and_then(|t| t.lines().find(|l| l.starts_with("ERROR")));
    match (&text, error) {
        (_, Some(line)) => bail!("yosys failed: {line}"),
        (Some(text), None) if status.success() => Ok(text.clone()),
        (Some(_), None) => bail!("yosys failed with {status} and no ERROR line in {}", log.display()),
        (None, None) => bail!("yosys failed with {status} and wrote no log, see {}", work.join("yosys.err").display()),
    }
}

/// Reads `CELL COUNT` lines, `#` starts a comment.
pub fn parse_expected(text: &str) -> Result<BTreeMap<String, usize>> {
    let mut counts = BTreeMap::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.split('#').next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let [cell, count] = words[..] else { bail!("line {}: not a cell and a count: {line}", number + 1) };
        let count: usize = count.parse().map_err(|_| anyhow!("line {}: garbled count: {line}", number + 1))?;
        if count == 0 || counts.insert(cell.to_string(), count).is_some() {
            bail!("line {}: {cell} is listed twice or with no instance", number + 1);
        }
    }
    if counts.is_empty() {
        bail!("no expected cell");
    }
    Ok(counts)
}

/// Cell counts by type from the `stat` text of a design with one module.
pub fn cell_counts(stat: &str) -> Result<BTreeMap<String, usize>> {
    let modules = stat.lines().filter(|l| l.starts_with("=== ") && l.trim_end().ends_with(" ===")).count();
    if modules != 1 {
        bail!("stat lists {modules} modules, expected one");
    }

    let mut lines = stat.lines().skip_while(|l| !l.starts_with("=== "));
    let total = lines
        .by_ref()
        .find_map(|l| match l.split_whitespace().collect::<Vec<_>>()[..] {
            [count, "cells"] => Some(count.parse::<usize>().map_err(|_| anyhow!("garbled cell total: {l}"))),
            _ => None,
        })
        .ok_or_else(|| anyhow!("stat has no cell total"))??;

    let mut counts = BTreeMap::new();
    for line in lines.take_while(|l| !l.trim().is_empty()) {
        let [count, cell] = line.split_whitespace().collect::<Vec<_>>()[..] else { bail!("unparsed stat line: {line}") };
        let count: usize = count.parse().map_err(|_| anyhow!("garbled count in stat line: {line}"))?;
        if counts.insert(cell.to_string(), count).is_some() {
            bail!("stat lists {cell} twice");
        }
    }

    let sum: usize = counts.values().sum();
    if sum != total {
        bail!("stat counts {sum} cells by type but states a total of {total}");
    }
    Ok(counts)
}

/// Lines of a yosys log that carry a warning, from yosys itself or from the slang frontend.
pub fn warnings(log: &str) -> Vec<&str> {
    log.lines().filter(|l| l.to_ascii_lowercase().contains("warning:")).collect()
}

pub fn judge(expected: &BTreeMap<String, usize>, stat: &str, log: &str) -> Result<Outcome> {
    let counts = cell_counts(stat)?;
    let mut rows = Vec::new();
    let mut problems = Vec::new();

    for (cell, &want) in expected {
        let Some(&mapped) = counts.get(cell) else {
            problems.push(format!("no {cell} was mapped, {want} expected"));
            rows.push(Row { cell: cell.clone(), expected: want, mapped: 0 });
            continue;
        };
        if mapped != want {
            problems.push(format!("{cell}: {mapped} mapped, {want} expected"));
        }
        rows.push(Row { cell: cell.clone(), expected: want, mapped });
    }

    for (cell, &mapped) in counts.iter().filter(|(c, _)| !expected.contains_key(*c)) {
        if cell.starts_with('$') {
            problems.push(format!("{mapped} internal {cell} left unmapped"));
        } else {
            problems.push(format!("{mapped} {cell} mapped, none expected"));
        }
        rows.push(Row { cell: cell.clone(), expected: 0, mapped });
    }

    for line in warnings(log) {
        problems.push(format!("yosys log: {}", line.trim()));
    }
    Ok(Outcome { rows, problems })
}

pub fn render(outcome: &Outcome) -> String {
    let width = outcome.rows.iter().map(|r| r.cell.len()).fold("cell".len(), usize::max);
    let mut text = format!("{:<width$}  {:>8}  {:>6}\n", "cell", "expected", "mapped");
    for row in &outcome.rows {
        text += &format!("{:<width$}  {:>8}  {:>6}\n", row.cell, row.expected, row.mapped);
    }
    if outcome.problems.is_empty() {
        text += "pass\n";
    }
    for problem in &outcome.problems {
        text += &format!("fail: {problem}\n");
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const STAT: &str = include_str!("../../tests/cases/mapping/stat.txt");
    const CLEAN_LOG: &str = "Imported 1 cell types from liberty file.\nBuild succeeded: 0 errors, 0 warnings\n    unmapped dff/dlatch cell: $_DLATCH_P_\n";

    fn expected() -> BTreeMap<String, usize> {
        parse_expected(EXPECTED).unwrap()
    }

    #[test]
    fn exact_counts_pass() {
        let outcome = judge(&expected(), STAT, CLEAN_LOG).unwrap();
        assert!(outcome.problems.is_empty(), "{:?}", outcome.problems);
        assert_eq!(outcome.rows[0], Row { cell: "sg13g2_dfrbp_1".into(), expected: 12, mapped: 12 });
        assert_eq!(outcome.rows[1], Row { cell: "sg13g2_lgcp_1".into(), expected: 2, mapped: 2 });
        assert!(render(&outcome).ends_with("pass\n"));
    }

    #[test]
    fn one_short_or_one_over_fails() {
        let short = STAT.replace("14 cells", "13 cells").replace("12   sg13g2_dfrbp_1", "11   sg13g2_dfrbp_1");
        let outcome = judge(&expected(), &short, CLEAN_LOG).unwrap();
        assert_eq!(outcome.problems, ["sg13g2_dfrbp_1: 11 mapped, 12 expected"]);

        let over = STAT.replace("14 cells", "15 cells").replace("2   sg13g2_lgcp_1", "3   sg13g2_lgcp_1");
        let outcome = judge(&expected(), &over, CLEAN_LOG).unwrap();
        assert_eq!(outcome.problems, ["sg13g2_lgcp_1: 3 mapped, 2 expected"]);
    }

    #[test]
    fn a_missing_type_fails_by_name() {
        let missing = STAT.replace("14 cells", "12 cells").replace("        2   sg13g2_lgcp_1\n", "");
        let outcome = judge(&expected(), &missing, CLEAN_LOG).unwrap();
        assert_eq!(outcome.problems, ["no sg13g2_lgcp_1 was mapped, 2 expected"]);
    }

    #[test]
    fn garbled_stat_fails() {
        assert!(cell_counts(&STAT.replace("12   sg13g2_dfrbp_1", "1x   sg13g2_dfrbp_1")).is_err());
        assert!(cell_counts(&STAT.replace("14 cells", "16 cells")).is_err());
        assert!(cell_counts(&STAT.replace("14 cells", "cells")).is_err());
        assert!(cell_counts(&STAT.replace("2   sg13g2_lgcp_1", "2   sg13g2_lgcp_1 extra")).is_err());
        assert!(cell_counts(&format!("{STAT}=== other ===\n")).is_err());
        assert!(cell_counts("").is_err());
    }

    #[test]
    fn an_unmapped_internal_cell_fails() {
        let left = STAT.replace("14 cells", "18 cells").replace("       12   sg13g2_dfrbp_1\n", "        4   $_DFF_PN0_\n       12   sg13g2_dfrbp_1\n");
        let outcome = judge(&expected(), &left, CLEAN_LOG).unwrap();
        assert_eq!(outcome.problems, ["4 internal $_DFF_PN0_ left unmapped"]);
        assert!(render(&outcome).contains("$_DFF_PN0_             0       4"));
    }

    #[test]
    fn a_warning_line_fails() {
        let log = format!("{CLEAN_LOG}Warning: Found unsupported expression 'IQ' in pin attribute of cell sg13g2_dfrbp_1 - skipping.\n");
        let outcome = judge(&expected(), STAT, &log).unwrap();
        assert_eq!(outcome.problems.len(), 1);
        assert!(outcome.problems[0].starts_with("yosys log: Warning: Found unsupported"));
    }

    #[test]
    fn expected_counts_are_strict() {
        assert!(parse_expected("sg13g2_dfrbp_1 12\nsg13g2_dfrbp_1 1\n").is_err());
        assert!(parse_expected("sg13g2_dfrbp_1\n").is_err());
        assert!(parse_expected("sg13g2_dfrbp_1 0\n").is_err());
        assert!(parse_expected("# nothing\n").is_err());
    }

    #[test]
    fn liberty_cells_are_found_by_group() {
        let one = "library (x) {\n  cell (sg13g2_lgcp_1) {\n    cell_leakage_power : 1;\n".to_string();
        let other = "library (y) {\n  cell (\"sg13g2_dfrbp_1\") {\n".to_string();
        let cells = library_cells(&[one.clone(), other, one]);
        assert_eq!(cells.into_iter().collect::<Vec<_>>(), [("sg13g2_dfrbp_1".to_string(), 1), ("sg13g2_lgcp_1".to_string(), 2)]);
    }
}
