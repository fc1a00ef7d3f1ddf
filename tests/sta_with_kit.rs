use anyhow::{anyhow, bail, Result};
use nejit::checks::paths::{self, Arrivals, CLOCK_PORT, ENDPOINTS, LOAD, PERIOD, SLEW, SPEF, VERILOG};
use nejit::deck::num;
use nejit::sta::{self, CELLS};
use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::os::unix::fs::symlink;
use std::path::{Path, PathBuf};

const CORNER: &str = "ss_125C_1v08";
const SCRIPT: &str = "sta/with_kit.tcl";
const KIT_LIBRARY: &str = "sg13g2_stdcell_slow_1p08V_125C";
const MIXED: &str = "tests/cases/with_kit/mixed.v";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The folder above the corner folders, NEJIT_LIB or lib/, with every cell at CORNER.
fn lib() -> PathBuf {
    let lib = std::env::var_os("NEJIT_LIB").filter(|v| !v.is_empty()).map(PathBuf::from).unwrap_or_else(|| root().join("lib"));
    for cell in CELLS {
        let file = lib.join(CORNER).join(format!("{cell}.lib"));
        assert!(file.is_file(), "{} is missing", file.display());
    }
    lib.canonicalize().expect("lib folder")
}

fn kit_liberty() -> PathBuf {
    let pdk = std::env::var_os("PDK_ROOT").filter(|v| !v.is_empty()).map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"));
    let file = pdk.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib").join(format!("{KIT_LIBRARY}.lib"));
    assert!(file.is_file(), "the kit's Liberty {} is missing", file.display());
    file
}

#[derive(Clone, Copy)]
enum Design {
    Mixed,
    Path,
}

/// Runs `script` on the written folder `lib` and then the design's own
/// commands in one OpenSTA session, the kit copy going to a scratch folder
/// that is returned with the output.
fn session(script: &Path, lib: &Path, design: Design, extra: &[(&str, String)]) -> Result<(String, tempfile::TempDir)> {
    let scratch = tempfile::tempdir()?;
    let shown = |path: &Path| path.display().to_string();
    let mut envs = vec![
        ("NEJIT_WITH_KIT", shown(&script.canonicalize()?)),
        ("NEJIT_STA_LIB", shown(lib)),
        ("NEJIT_KIT_COPY", shown(&scratch.path().join("copy"))),
    ];
    match design {
        Design::Mixed => {
            envs.push(("NEJIT_DESIGN_TCL", shown(&root().join("tests/cases/with_kit/mixed.tcl"))));
            envs.push(("NEJIT_VERILOG", shown(&root().join(MIXED))));
        }
        Design::Path => {
            // sta/paths.tcl as `nejit check paths` runs it, with no Liberty of its own
            let netlist = paths::parse_verilog(&fs::read_to_string(root().join(VERILOG))?)?;
            let pins: BTreeSet<&str> = ENDPOINTS.iter().map(|endpoint| endpoint.pin).collect();
            envs.extend([
                ("NEJIT_DESIGN_TCL", shown(&root().join("sta/paths.tcl"))),
                ("NEJIT_LIBERTY", String::new()),
                ("NEJIT_VERILOG", shown(&root().join(VERILOG))),
                ("NEJIT_TOP", netlist.name),
                ("NEJIT_SPEF", shown(&root().join(SPEF))),
                ("NEJIT_CLOCK", CLOCK_PORT.to_string()),
                ("NEJIT_PERIOD", num(PERIOD * 1e9)),
                ("NEJIT_SLEW", num(SLEW * 1e9)),
                ("NEJIT_LOAD", num(LOAD * 1e12)),
                ("NEJIT_PINS", pins.into_iter().collect::<Vec<_>>().join(" ")),
            ]);
        }
    }
    envs.extend(extra.iter().map(|(name, value)| (*name, value.clone())));
    let text = paths::run_script(&root().join("tests/cases/with_kit/session.tcl"), &envs, &scratch.path().join("session.log"))?;
    Ok((text, scratch))
}

/// The recipe's closing check that every written cell has one model.
const GUARD: &str = "\n# a written file that holds another cell, or a cell the copy kept, shows here\nforeach cell $written_cells {\n";

/// A copy of the recipe with `from`, which must occur once, replaced by `to`.
fn planted(from: &str, to: &str) -> (tempfile::TempDir, PathBuf) {
    let text = fs::read_to_string(root().join(SCRIPT)).unwrap();
    assert_eq!(text.matches(from).count(), 1, "{SCRIPT} must hold exactly one `{from}`");
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("with_kit.tcl");
    fs::write(&path, text.replace(from, to)).unwrap();
    (folder, path)
}

/// As `planted`, tried once as it stands, where it must stop at the recipe's
/// closing check on `cell`, and returned with that check cut off, to show
/// what OpenSTA makes of it.
fn planted_past_guard(from: &str, to: &str, cell: &str) -> (tempfile::TempDir, PathBuf) {
    let (folder, script) = planted(from, to);
    let error = format!("{:#}", session(&script, &lib(), Design::Mixed, &[]).unwrap_err());
    assert!(error.contains("ended with") && error.contains(&format!("cell {cell} has 2 models")), "{error}");
    let text = fs::read_to_string(&script).unwrap();
    let cut = text.find(GUARD).expect("the closing check");
    fs::write(&script, &text[..cut]).unwrap();
    (folder, script)
}

/// A corner folder of links to the written files of every cell but `left_out`,
/// with `garbled` cut to half its length.
fn written_folder(lib: &Path, left_out: &[&str], garbled: Option<&str>) -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    fs::create_dir(folder.path().join(CORNER)).unwrap();
    for cell in CELLS.iter().filter(|cell| !left_out.contains(cell)) {
        let file = format!("{cell}.lib");
        let target = folder.path().join(CORNER).join(&file);
        if garbled == Some(*cell) {
            let text = fs::read_to_string(lib.join(CORNER).join(&file)).unwrap();
            fs::write(&target, &text[..text.len() / 2]).unwrap();
        } else {
            symlink(lib.join(CORNER).join(&file), &target).unwrap();
        }
    }
    folder
}

// output checks

/// Fails on any line of OpenSTA's output that warns or reports an error.
fn quiet(text: &str) -> Result<()> {
    for (index, line) in text.lines().enumerate() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("warning") || lower.contains("error") {
            bail!("line {}: {}", index + 1, line.trim());
        }
    }
    Ok(())
}

fn count(text: &str, message: &str) -> usize {
    text.lines().filter(|line| line.starts_with(&format!("{message}:"))).count()
}

#[derive(Debug, PartialEq)]
struct KitCopy {
    kept: usize,
    total: usize,
    dropped: BTreeSet<String>,
    /// written cells missing from the kit
    absent: BTreeSet<String>,
}

/// The `kit copy:` lines of the recipe, one summary and a line for each
/// written cell that the kit lacks.
fn kit_copy(text: &str) -> Result<KitCopy> {
    let mut summary = None;
    let mut absent = BTreeSet::new();
    for line in text.lines().filter_map(|line| line.strip_prefix("kit copy: ")) {
        if let Some(cell) = line.strip_prefix("the kit has no cell ") {
            if cell.contains(char::is_whitespace) || !absent.insert(cell.to_string()) {
                bail!("garbled line: kit copy: {line}");
            }
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let (kept, total, dropped) = match words[..] {
            [kept, "of", total, "cells,", "without", ref dropped @ ..] => (kept, total, dropped),
            _ => bail!("unparsed line: kit copy: {line}"),
        };
        let (Ok(kept), Ok(total)) = (kept.parse::<usize>(), total.parse::<usize>()) else {
            bail!("garbled count in: kit copy: {line}");
        };
        let dropped: BTreeSet<String> = dropped.iter().map(|cell| cell.to_string()).collect();
        if kept + dropped.len() != total || summary.is_some() {
            bail!("inconsistent line: kit copy: {line}");
        }
        summary = Some((kept, total, dropped));
    }
    let (kept, total, dropped) = summary.ok_or_else(|| anyhow!("no `kit copy:` summary"))?;
    Ok(KitCopy { kept, total, dropped, absent })
}

/// Instance name to its cell and the cell's library, from the `link` lines.
fn links(text: &str) -> Result<BTreeMap<String, (String, String)>> {
    let mut links = BTreeMap::new();
    for line in text.lines().filter(|line| line.starts_with("link ")) {
        let [_, instance, cell, library] = line.split_whitespace().collect::<Vec<_>>()[..] else {
            bail!("unparsed line: {line}");
        };
        if links.insert(instance.to_string(), (cell.to_string(), library.to_string())).is_some() {
            bail!("instance {instance} is linked twice");
        }
    }
    Ok(links)
}

/// Every instance of `netlist` is linked once, to its cell, from the written
/// library where the project writes that cell and from the kit otherwise.
fn check_links(netlist: &paths::Design, links: &BTreeMap<String, (String, String)>) -> Result<()> {
    let mut problems = Vec::new();
    for instance in &netlist.instances {
        let wanted = if CELLS.contains(&instance.cell.as_str()) { format!("{}_{CORNER}", instance.cell) } else { KIT_LIBRARY.to_string() };
        match links.get(&instance.name) {
            None => problems.push(format!("{} is not linked", instance.name)),
            Some((cell, _)) if *cell != instance.cell => problems.push(format!("{} is linked to {cell}, not {}", instance.name, instance.cell)),
            Some((_, library)) if *library != wanted => problems.push(format!("{} ({}) is linked from {library}, not {wanted}", instance.name, instance.cell)),
            Some(_) => {}
        }
    }
    let named: BTreeSet<&str> = netlist.instances.iter().map(|instance| instance.name.as_str()).collect();
    problems.extend(links.keys().filter(|name| !named.contains(name.as_str())).map(|name| format!("{name} is not in the netlist")));
    if !problems.is_empty() {
        bail!("{}", problems.join("; "));
    }
    Ok(())
}

fn mixed_netlist() -> paths::Design {
    paths::parse_verilog(&fs::read_to_string(root().join(MIXED)).unwrap()).unwrap()
}

/// The arrivals of the path design, the recipe's own lines and OpenSTA's
/// warnings taken out.
fn arrivals(text: &str) -> Result<Arrivals> {
    let kept: Vec<&str> = text.lines().filter(|line| !line.starts_with("kit copy: ") && !line.starts_with("Warning ")).collect();
    paths::parse_sta(&kept.join("\n"))
}

fn alone(lib: &Path) -> Arrivals {
    let scratch = tempfile::tempdir().unwrap();
    sta::single_corner(lib, CORNER, scratch.path()).unwrap_or_else(|e| panic!("{e:#}"))
}

fn late(arrivals: &Arrivals, pin: &str) -> f64 {
    let endpoint = ENDPOINTS.iter().find(|endpoint| endpoint.pin == pin && endpoint.rise).unwrap();
    paths::sta_arrival(arrivals, endpoint, PERIOD * 1e9).unwrap()
}

/// The kit's text without the groups of `cells`, cut by brace depth.
fn stripped(kit: &str, cells: &BTreeSet<String>) -> String {
    let mut text = String::new();
    let mut depth = 0i64;
    let mut skipping = false;
    for line in kit.lines() {
        let trimmed = line.trim_start();
        if depth == 1 && trimmed.starts_with("cell") {
            let name = trimmed.split(['(', ')']).nth(1).unwrap_or("").trim().trim_matches('"');
            skipping = cells.contains(name);
        }
        let closes = line.matches('}').count() as i64;
        depth += line.matches('{').count() as i64 - closes;
        if !skipping {
            text += line;
            text.push('\n');
        } else if depth == 1 && closes > 0 {
            skipping = false;
        }
    }
    text
}

// the recipe

#[test]
fn written_cells_link_to_their_files_and_the_others_to_the_kit() {
    let lib = lib();
    let kit = kit_liberty();
    let netlist = mixed_netlist();
    let (text, scratch) = session(&root().join(SCRIPT), &lib, Design::Mixed, &[]).unwrap_or_else(|e| panic!("{e:#}"));
    quiet(&text).unwrap_or_else(|e| panic!("OpenSTA: {e:#}\n{text}"));

    // every written cell and two or more cells of the kit alone
    let used: BTreeSet<&str> = netlist.instances.iter().map(|instance| instance.cell.as_str()).collect();
    assert!(CELLS.iter().all(|cell| used.contains(cell)), "{used:?}");
    assert!(used.iter().filter(|cell| !CELLS.contains(cell)).count() >= 2, "{used:?}");
    check_links(&netlist, &links(&text).unwrap()).unwrap_or_else(|e| panic!("{e:#}"));
    assert_eq!(text.lines().filter(|line| line.trim_end().ends_with("slack (MET)")).count(), 1, "{text}");
    assert!(text.trim_end().ends_with("end"), "{text}");

    // the copy is the kit's text less the six cell groups
    let copy = kit_copy(&text).unwrap();
    let written: BTreeSet<String> = CELLS.iter().map(|cell| cell.to_string()).collect();
    assert_eq!(copy, KitCopy { kept: 78, total: 84, dropped: written.clone(), absent: BTreeSet::new() });
    let files: Vec<PathBuf> = fs::read_dir(scratch.path().join("copy")).unwrap().map(|entry| entry.unwrap().path()).collect();
    let [file] = &files[..] else { panic!("the copy folder holds {files:?}") };
    let kit_text = fs::read_to_string(&kit).unwrap();
    let copied = fs::read_to_string(file).unwrap();
    assert!(copied == stripped(&kit_text, &written), "{} is not the kit's text less the six cell groups", file.display());
    assert_eq!(copied.lines().filter(|line| line.starts_with("  cell (")).count(), 78);
    assert!(copied.len() < kit_text.len());
}

#[test]
fn the_path_design_times_as_the_written_files_alone() {
    let lib = lib();
    let (text, _scratch) = session(&root().join(SCRIPT), &lib, Design::Path, &[]).unwrap_or_else(|e| panic!("{e:#}"));
    quiet(&text).unwrap_or_else(|e| panic!("OpenSTA: {e:#}\n{text}"));
    let with_kit = arrivals(&text).unwrap_or_else(|e| panic!("{e:#}"));
    let written = alone(&lib);
    let difference = sta::agree(CORNER, &with_kit, &written).unwrap_or_else(|e| panic!("{e:#}"));
    println!("largest difference {difference:.5} ns, ff6/Q rise {:.5} ns with the kit copy, {:.5} ns alone", late(&with_kit, "ff6/Q"), late(&written, "ff6/Q"));
}

// planted faults

// the kit's own file read before the written ones, so each of the six cells
// is linked to the kit's cell and sg13g2_sdfbbp_1 keeps the kit's CLK to Q arc
#[test]
fn the_whole_kit_read_first_warns_and_moves_ff6() {
    let lib = lib();
    let (_folder, script) = planted_past_guard("read_liberty $kit_copy\n", "read_liberty $kit_liberty\n", "sg13g2_dfrbp_1");
    let (text, _scratch) = session(&script, &lib, Design::Mixed, &[]).unwrap_or_else(|e| panic!("{e:#}"));
    assert_eq!((count(&text, "Warning 1110"), count(&text, "Warning 1111")), (24, 48), "{text}");
    assert!(quiet(&text).is_err());
    let error = format!("{:#}", check_links(&mixed_netlist(), &links(&text).unwrap()).unwrap_err());
    for instance in ["icg1", "icg2", "ff1", "lat1", "ff2", "ff3"] {
        assert!(error.contains(&format!("{instance} (")), "{error}");
    }

    let (text, _scratch) = session(&script, &lib, Design::Path, &[]).unwrap_or_else(|e| panic!("{e:#}"));
    assert!(quiet(&text).is_err());
    let error = format!("{:#}", sta::agree(CORNER, &arrivals(&text).unwrap(), &alone(&lib)).unwrap_err());
    assert!(error.contains("ff6/Q") && error.contains("more than 0.001 ns"), "{error}");
}

// the kit's own file read after the written ones. The instances link to the
// written cells, so the link check passes, but the arrivals are not theirs.
#[test]
fn the_whole_kit_read_last_warns_and_times_from_the_kit() {
    let lib = lib();
    let reads = "read_liberty $kit_copy\nforeach written_file $written_files {\n  read_liberty $written_file\n}\n";
    let (_folder, script) = planted_past_guard(reads, "foreach written_file $written_files {\n  read_liberty $written_file\n}\nread_liberty $kit_liberty\n", "sg13g2_dfrbp_1");
    let (text, _scratch) = session(&script, &lib, Design::Mixed, &[]).unwrap_or_else(|e| panic!("{e:#}"));
    assert_eq!((count(&text, "Warning 1110"), count(&text, "Warning 1111")), (24, 48), "{text}");
    assert!(quiet(&text).is_err());

    let (text, _scratch) = session(&script, &lib, Design::Path, &[]).unwrap_or_else(|e| panic!("{e:#}"));
    let error = format!("{:#}", sta::agree(CORNER, &arrivals(&text).unwrap(), &alone(&lib)).unwrap_err());
    assert!(error.contains("more than 0.001 ns"), "{error}");
    println!("the whole kit read last: {error}");
}

// a copy that keeps sg13g2_sdfbbp_1, so both models of the cell are read
#[test]
fn a_copy_that_keeps_one_written_cell_fails() {
    let lib = lib();
    let (_folder, script) = planted_past_guard("if {$name in $written} {", "if {$name in $written && $name ne \"sg13g2_sdfbbp_1\"} {", "sg13g2_sdfbbp_1");
    let (text, _scratch) = session(&script, &lib, Design::Mixed, &[]).unwrap_or_else(|e| panic!("{e:#}"));
    assert_eq!((count(&text, "Warning 1110"), count(&text, "Warning 1111")), (4, 48), "{text}");
    assert!(quiet(&text).is_err());
    assert_eq!((kit_copy(&text).unwrap().kept, kit_copy(&text).unwrap().total), (79, 84));
    let error = format!("{:#}", check_links(&mixed_netlist(), &links(&text).unwrap()).unwrap_err());
    assert_eq!(error, format!("ff3 (sg13g2_sdfbbp_1) is linked from {KIT_LIBRARY}, not sg13g2_sdfbbp_1_{CORNER}"));

    let (text, _scratch) = session(&script, &lib, Design::Path, &[]).unwrap_or_else(|e| panic!("{e:#}"));
    let (mixed, written) = (arrivals(&text).unwrap(), alone(&lib));
    let error = format!("{:#}", sta::agree(CORNER, &mixed, &written).unwrap_err());
    assert!(error.contains("ff6/Q") && error.contains("more than 0.001 ns"), "{error}");
    println!("ff6/Q rise {:.5} ns with sg13g2_sdfbbp_1 in the copy, {:.5} ns alone", late(&mixed, "ff6/Q"), late(&written, "ff6/Q"));
}

// a cell whose written file is missing stays in the copy and is timed from
// the kit without a word from OpenSTA, so only the link check finds it
#[test]
fn a_missing_written_file_fails_the_link_check() {
    let lib = lib();
    let written = alone(&lib);
    let netlist = mixed_netlist();
    for cell in CELLS {
        let folder = written_folder(&lib, &[cell], None);
        let (text, _scratch) = session(&root().join(SCRIPT), folder.path(), Design::Mixed, &[]).unwrap_or_else(|e| panic!("{e:#}"));
        quiet(&text).unwrap_or_else(|e| panic!("{cell}: {e:#}"));
        assert!(!kit_copy(&text).unwrap().dropped.contains(cell));
        let error = format!("{:#}", check_links(&netlist, &links(&text).unwrap()).unwrap_err());
        assert!(error.contains(&format!("({cell}) is linked from {KIT_LIBRARY}")), "{error}");

        let (text, _scratch) = session(&root().join(SCRIPT), folder.path(), Design::Path, &[]).unwrap_or_else(|e| panic!("{e:#}"));
        let outcome = sta::agree(CORNER, &arrivals(&text).unwrap(), &written);
        let error = format!("{:#}", outcome.expect_err(&format!("without its written file, {cell} from the kit times the path design as its written file does")));
        println!("{cell} from the kit: {error}");
    }
}

#[test]
fn an_empty_written_folder_fails() {
    let lib = lib();
    let folder = written_folder(&lib, &CELLS, None);
    let error = format!("{:#}", session(&root().join(SCRIPT), folder.path(), Design::Mixed, &[]).unwrap_err());
    assert!(error.contains("ended with") && error.contains("no Liberty in"), "{error}");
}

#[test]
fn a_garbled_written_file_fails() {
    let lib = lib();
    let folder = written_folder(&lib, &[], Some("sg13g2_dlhq_1"));
    let error = format!("{:#}", session(&root().join(SCRIPT), folder.path(), Design::Mixed, &[]).unwrap_err());
    assert!(error.contains("ended with"), "{error}");
}

// a sg13g2_dfrbp_1.lib that holds sg13g2_dfrbp_2, so the copy drops the one and keeps the other
#[test]
fn a_written_file_of_another_cell_fails() {
    let lib = lib();
    let folder = written_folder(&lib, &["sg13g2_dfrbp_1", "sg13g2_dfrbp_2"], None);
    symlink(lib.join(CORNER).join("sg13g2_dfrbp_2.lib"), folder.path().join(CORNER).join("sg13g2_dfrbp_1.lib")).unwrap();
    let error = format!("{:#}", session(&root().join(SCRIPT), folder.path(), Design::Mixed, &[]).unwrap_err());
    assert!(error.contains("ended with") && error.contains("cell sg13g2_dfrbp_1 has 0 models"), "{error}");
}

#[test]
fn a_missing_kit_file_fails() {
    let lib = lib();
    let nowhere = tempfile::tempdir().unwrap();
    let missing = nowhere.path().join("nokit").join(format!("{KIT_LIBRARY}.lib"));
    let cases = [
        ("NEJIT_KIT_LIBERTY", missing.display().to_string(), "is missing"),
        ("PDK_ROOT", nowhere.path().join("nokit").display().to_string(), "is missing"),
        ("NEJIT_CORNER", "ss_m40C_1v08".to_string(), "the kit has no Liberty at corner ss_m40C_1v08"),
    ];
    for (name, value, expected) in cases {
        let error = format!("{:#}", session(&root().join(SCRIPT), &lib, Design::Mixed, &[(name, value)]).unwrap_err());
        assert!(error.contains("ended with") && error.contains(expected), "{name}: {error}");
    }
}

// the kit's file cut short, either inside a cell or just after one, and empty
#[test]
fn a_garbled_kit_file_fails() {
    let lib = lib();
    let kit = fs::read_to_string(kit_liberty()).unwrap();
    let after_cell = kit[..kit.len() / 2].rfind("\n  }\n").unwrap() + "\n  }\n".len();
    let folder = tempfile::tempdir().unwrap();
    for (name, text) in [("inside", &kit[..kit.len() / 2]), ("after", &kit[..after_cell]), ("empty", "")] {
        let file = folder.path().join(format!("{name}.lib"));
        fs::write(&file, text).unwrap();
        let error = format!("{:#}", session(&root().join(SCRIPT), &lib, Design::Mixed, &[("NEJIT_KIT_LIBERTY", file.display().to_string())]).unwrap_err());
        assert!(error.contains("ended with") && error.contains("is garbled"), "{name}: {error}");
    }
}

// a copy written among the written files would be read as one of them by the
// next session
#[test]
fn the_copy_never_goes_into_the_written_folder() {
    let lib = lib();
    let folder = written_folder(&lib, &[], None);
    let written = folder.path().join(CORNER).display().to_string();
    let script = fs::read_to_string(root().join(SCRIPT)).unwrap();
    let driver = tempfile::tempdir().unwrap();
    let path = driver.path().join("into_written.tcl");
    fs::write(&path, format!("set lib_dir {{{}}}\nset kit_copy_dir {{{written}}}\n{script}", folder.path().display())).unwrap();
    let error = format!("{:#}", paths::run_script(&path, &[], &driver.path().join("log")).unwrap_err());
    assert!(error.contains("is the written folder"), "{error}");
    assert_eq!(fs::read_dir(folder.path().join(CORNER)).unwrap().count(), CELLS.len());

    // the default folder is build/, which git ignores
    assert!(script.contains("  set kit_copy_dir build\n"));
    let ignored = fs::read_to_string(root().join(".gitignore")).unwrap();
    assert!(ignored.lines().any(|line| line == "build/"), "{ignored}");
}

// the checks of this file on garbled and unequal output

#[test]
fn the_output_checks_fail_on_garbled_lines() {
    let netlist = mixed_netlist();
    let good: String = netlist
        .instances
        .iter()
        .map(|instance| {
            let library = if CELLS.contains(&instance.cell.as_str()) { format!("{}_{CORNER}", instance.cell) } else { KIT_LIBRARY.to_string() };
            format!("link {} {} {library}\n", instance.name, instance.cell)
        })
        .collect();
    check_links(&netlist, &links(&good).unwrap()).unwrap();
    let first = &netlist.instances[0];
    let line = good.lines().next().unwrap();
    let cases = [
        (good.replacen(line, &format!("link {} {}", first.name, first.cell), 1), "unparsed line"),
        (format!("{good}{line}\n"), "linked twice"),
        (good.replacen(&format!("{line}\n"), "", 1), "is not linked"),
        (format!("{good}link spare sg13g2_buf_1 {KIT_LIBRARY}\n"), "spare is not in the netlist"),
        (good.replacen(&format!(" {} ", first.cell), " sg13g2_buf_2 ", 1), "is linked to sg13g2_buf_2"),
    ];
    for (text, expected) in cases {
        let error = match links(&text) {
            Ok(links) => format!("{:#}", check_links(&netlist, &links).unwrap_err()),
            Err(error) => format!("{error:#}"),
        };
        assert!(error.contains(expected), "expected `{expected}` in: {error}");
    }

    // written cells swapped between the kit and their own libraries, both ways
    let ff1 = netlist.instances.iter().find(|instance| instance.name == "ff1").unwrap();
    let kit_cell = netlist.instances.iter().find(|instance| !CELLS.contains(&instance.cell.as_str())).unwrap();
    for (instance, from, to) in [(ff1, format!("sg13g2_dfrbp_1_{CORNER}"), KIT_LIBRARY.to_string()), (kit_cell, KIT_LIBRARY.to_string(), format!("sg13g2_dfrbp_1_{CORNER}"))] {
        let text = good.replace(&format!("link {} {} {from}\n", instance.name, instance.cell), &format!("link {} {} {to}\n", instance.name, instance.cell));
        let error = format!("{:#}", check_links(&netlist, &links(&text).unwrap()).unwrap_err());
        assert!(error.contains(&format!("{} ({}) is linked from {to}", instance.name, instance.cell)), "{error}");
    }

    // the recipe's summary line
    let summary = "kit copy: 78 of 84 cells, without sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_lgcp_1 sg13g2_sdfbbp_1 sg13g2_slgcp_1\n";
    assert_eq!(kit_copy(summary).unwrap().kept, 78);
    for (text, expected) in [
        ("", "no `kit copy:` summary"),
        ("kit copy: 78 of cells\n", "unparsed line"),
        ("kit copy: 7x of 84 cells, without a\n", "garbled count"),
        (&summary.replace("78 of", "77 of"), "inconsistent line"),
        (&format!("{summary}{summary}"), "inconsistent line"),
        (&format!("{summary}kit copy: the kit has no cell a b\n"), "garbled line"),
    ] {
        assert!(format!("{:#}", kit_copy(text).unwrap_err()).contains(expected), "{expected}");
    }
    assert!(quiet("Warning 1110: x\n").is_err() && quiet("Error: y\n").is_err() && quiet("link a b c\n").is_ok());
}
