use anyhow::{anyhow, bail, Context, Result};
use nejit::checks::paths::{self, Arrivals, Link, CLOCK_PORT, ENDPOINTS, LOAD, PERIOD, SLEW, SPEF, VERILOG};
use nejit::liberty;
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
const CLOCK_ARCS: &str = "tests/cases/with_kit/clock_arcs.v";
const IN_ORDER: &str = "tests/cases/with_kit/in_order.tcl";

/// A point of index_1 (ns) and index_2 (pF) in the CLK to Q tables of both
/// the written files and the kit's.
const ARC_SLEW: f64 = 0.0966;
const ARC_LOAD: f64 = 0.0234;

/// How close an arrival must come to a table value to be taken from it (ns).
const AGREE: f64 = 0.0005;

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
    ClockArcs,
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
        Design::ClockArcs => {
            envs.push(("NEJIT_DESIGN_TCL", shown(&root().join("tests/cases/with_kit/clock_arcs.tcl"))));
            envs.push(("NEJIT_VERILOG", shown(&root().join(CLOCK_ARCS))));
            envs.push(("NEJIT_SLEW", num(ARC_SLEW)));
            envs.push(("NEJIT_LOAD", num(ARC_LOAD)));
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

// clock to Q arcs by reading order

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Edge {
    Rise,
    Fall,
}

const EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

impl Edge {
    fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    fn table(self) -> &'static str {
        match self {
            Edge::Rise => "cell_rise",
            Edge::Fall => "cell_fall",
        }
    }
}

/// A rising_edge timing group of Q from CLK, with its values at ARC_SLEW and ARC_LOAD.
#[derive(Clone, Debug, PartialEq)]
struct ClockArc {
    when: Option<String>,
    rise: f64,
    fall: f64,
}

impl ClockArc {
    fn value(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.rise,
            Edge::Fall => self.fall,
        }
    }
}

fn grid_position(index: &[f64], point: f64, name: &str) -> Result<usize> {
    index.iter().position(|value| (value - point).abs() < 1e-9).ok_or_else(|| anyhow!("{point} is not a point of {name} {index:?}"))
}

fn clock_arcs(library: &liberty::Group, cell: &str) -> Result<Vec<ClockArc>> {
    let group = library.children("cell").find(|group| group.args.first().map(String::as_str) == Some(cell)).ok_or_else(|| anyhow!("cell {cell} is missing"))?;
    let pin = group.children("pin").find(|pin| pin.args.first().map(String::as_str) == Some("Q")).ok_or_else(|| anyhow!("pin Q of {cell} is missing"))?;

    // OpenSTA adds a capacitance of Q to the port's load, which would move it off the grid point
    if let Some(capacitance) = pin.attribute("capacitance") {
        bail!("pin Q of {cell} has capacitance {capacitance}, so the load is off the grid point");
    }

    let mut arcs = Vec::new();
    for timing in pin.children("timing").filter(|timing| timing.attribute("related_pin") == Some("CLK")) {
        if timing.attribute("timing_type") != Some("rising_edge") {
            bail!("{cell} has a CLK to Q arc of timing_type {}", timing.attribute("timing_type").unwrap_or("combinational"));
        }
        let mut values = [0.0; 2];
        for (value, edge) in values.iter_mut().zip(EDGES) {
            let table = timing.children(edge.table()).next().ok_or_else(|| anyhow!("a CLK to Q arc of {cell} has no {}", edge.table()))?.table()?;
            let row = grid_position(&table.index_1, ARC_SLEW, "index_1")?;
            let column = grid_position(&table.index_2, ARC_LOAD, "index_2")?;
            *value = table.values[row][column];
        }
        arcs.push(ClockArc { when: timing.attribute("when").map(str::to_string), rise: values[0], fall: values[1] });
    }
    if arcs.is_empty() {
        bail!("{cell} has no CLK to Q arc");
    }
    Ok(arcs)
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Holds {
    Never,
    Maybe,
    Always,
}

/// Whether `when`, a product of pin literals, holds on an instance. Tied pins
/// decide it, and a literal on any other pin leaves it open.
fn holds(when: &str, ties: &BTreeMap<String, bool>) -> Result<Holds> {
    let compact: String = when.chars().filter(|c| !c.is_whitespace()).collect();
    if compact.is_empty() || compact.contains("!(") || compact.contains(['|', '+', '^', '\'']) {
        bail!("when {when:?} is not a product of pins");
    }
    let mut state = Holds::Always;
    for literal in compact.split(['&', '*']).map(|literal| literal.trim_matches(['(', ')'])) {
        let (pin, level) = match literal.strip_prefix('!') {
            Some(pin) => (pin, false),
            None => (literal, true),
        };
        if pin.is_empty() || !pin.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("when {when:?} has a garbled pin {pin:?}");
        }
        match ties.get(pin) {
            Some(tied) if *tied != level => state = Holds::Never,
            None if state == Holds::Always => state = Holds::Maybe,
            _ => {}
        }
    }
    Ok(state)
}

/// The arcs that time an instance with `ties`. OpenSTA drops an arc whose
/// `when` the ties make false, and drops the arc without a `when` once the
/// ties make another arc's `when` true.
fn enabled<'a>(arcs: &'a [ClockArc], ties: &BTreeMap<String, bool>) -> Result<Vec<&'a ClockArc>> {
    let mut states = Vec::new();
    for arc in arcs {
        states.push(arc.when.as_deref().map(|when| holds(when, ties)).transpose()?);
    }
    let decided = states.contains(&Some(Holds::Always));
    Ok(arcs.iter().zip(states).filter(|(_, state)| matches!(state, Some(Holds::Always | Holds::Maybe)) || (state.is_none() && !decided)).map(|(arc, _)| arc).collect())
}

fn same_when(first: &Option<String>, second: &Option<String>) -> bool {
    let compact = |when: &Option<String>| when.as_ref().map(|text| text.chars().filter(|c| !c.is_whitespace()).collect::<String>());
    compact(first) == compact(second)
}

/// An instance of the clock arc netlist with the CLK to Q arcs of its cell in
/// each file.
#[derive(Debug)]
struct ArcInstance {
    name: String,
    cell: String,
    ties: BTreeMap<String, bool>,
    written: Vec<ClockArc>,
    kit: Vec<ClockArc>,
}

impl ArcInstance {
    fn latest(arcs: &[&ClockArc], edge: Edge) -> f64 {
        arcs.iter().map(|arc| arc.value(edge)).fold(f64::NEG_INFINITY, f64::max)
    }

    fn written_value(&self, edge: Edge) -> Result<f64> {
        Ok(Self::latest(&enabled(&self.written, &self.ties)?, edge))
    }

    fn kit_value(&self, edge: Edge) -> Result<f64> {
        Ok(Self::latest(&enabled(&self.kit, &self.ties)?, edge))
    }

    /// The `when` of each arc that times the instance with the kit read
    /// first and that the written file has no arc to stand in for.
    fn left_with_kit(&self) -> Result<Vec<String>> {
        let arcs = enabled(&self.kit, &self.ties)?;
        Ok(arcs.into_iter().filter(|arc| !self.written.iter().any(|written| same_when(&written.when, &arc.when))).map(|arc| arc.when.clone().unwrap_or_else(|| "(none)".to_string())).collect())
    }

    /// Early and late arrival of `edge` as OpenSTA makes them: the arcs of the
    /// cell linked from the first file read, each timed from the last file
    /// that holds an arc of the same `when`.
    fn expected(&self, reading: Reading, edge: Edge) -> Result<(f64, f64)> {
        let (linked, other) = match reading {
            Reading::KitFirst => (&self.kit, Some(&self.written)),
            Reading::KitLast => (&self.written, Some(&self.kit)),
            Reading::Recipe => (&self.written, None),
        };
        let mut values = Vec::new();
        for arc in enabled(linked, &self.ties)? {
            let timed = other.and_then(|arcs| arcs.iter().find(|candidate| same_when(&candidate.when, &arc.when))).unwrap_or(arc);
            values.push(timed.value(edge));
        }
        if values.is_empty() {
            bail!("{}: no CLK to Q arc is enabled", self.name);
        }
        Ok((values.iter().copied().fold(f64::INFINITY, f64::min), values.iter().copied().fold(f64::NEG_INFINITY, f64::max)))
    }
}

/// Each instance's CLK is an input port and its Q an output port, with no
/// other pin on either net.
fn check_clock_arc_netlist(netlist: &paths::Design) -> Result<()> {
    let mut pins_on: BTreeMap<&str, usize> = BTreeMap::new();
    for (_, link) in netlist.instances.iter().flat_map(|instance| &instance.pins) {
        if let Link::Net(net) = link {
            *pins_on.entry(net.as_str()).or_default() += 1;
        }
    }
    for instance in &netlist.instances {
        for (pin, ports) in [("CLK", &netlist.inputs), ("Q", &netlist.outputs)] {
            let net = match instance.pins.iter().find(|(name, _)| name == pin) {
                Some((_, Link::Net(net))) => net,
                _ => bail!("{}/{pin} is not connected to a net", instance.name),
            };
            if !ports.contains(net) || pins_on[net.as_str()] != 1 {
                bail!("{}/{pin} is on {net}, which is not a port of its own", instance.name);
            }
        }
    }
    Ok(())
}

fn arc_instances(netlist: &paths::Design, written_folder: &Path, kit: &liberty::Group) -> Result<Vec<ArcInstance>> {
    let mut instances = Vec::new();
    for instance in &netlist.instances {
        let ties = instance
            .pins
            .iter()
            .filter_map(|(pin, link)| match link {
                Link::Tie(level) => Some((pin.clone(), *level)),
                _ => None,
            })
            .collect();
        let file = written_folder.join(format!("{}.lib", instance.cell));
        let written = clock_arcs(&liberty::read_file(&file)?, &instance.cell).with_context(|| file.display().to_string())?;
        let kit = clock_arcs(kit, &instance.cell).context("the kit's Liberty")?;
        let arc_instance = ArcInstance { name: instance.name.clone(), cell: instance.cell.clone(), ties, written, kit };
        for reading in READINGS {
            arc_instance.expected(reading, Edge::Rise)?;
        }
        instances.push(arc_instance);
    }
    Ok(instances)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Reading {
    KitFirst,
    KitLast,
    Recipe,
}

const READINGS: [Reading; 3] = [Reading::KitFirst, Reading::KitLast, Reading::Recipe];

impl Reading {
    fn name(self) -> &'static str {
        match self {
            Reading::KitFirst => "kit first",
            Reading::KitLast => "kit last",
            Reading::Recipe => "with_kit",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Source {
    Written,
    Kit,
}

/// The file whose value `arrival` equals within AGREE.
fn source_of(arrival: f64, written: f64, kit: f64) -> Result<Source> {
    if (written - kit).abs() <= AGREE {
        bail!("written {written:.6} and kit {kit:.6} are within {AGREE} ns, so the source is unknown");
    }
    match ((arrival - written).abs() <= AGREE, (arrival - kit).abs() <= AGREE) {
        (true, false) => Ok(Source::Written),
        (false, true) => Ok(Source::Kit),
        _ => bail!("arrival {arrival:.5} equals neither written {written:.6} nor kit {kit:.6}"),
    }
}

struct Timed {
    text: String,
    warnings: (usize, usize),
    links: BTreeMap<String, (String, String)>,
    /// early and late arrival
    arrivals: BTreeMap<(String, Edge), (f64, f64)>,
}

/// The early and late arrival of each edge of Q for every instance, from the
/// report_arrival lines of the clock arc design.
fn clock_arc_arrivals(text: &str, instances: &[String]) -> Result<BTreeMap<(String, Edge), (f64, f64)>> {
    let kept: Vec<&str> = text.lines().filter(|line| !["kit copy: ", "Warning ", "link "].iter().any(|prefix| line.starts_with(prefix))).collect();
    let reported = paths::parse_sta(&kept.join("\n"))?;
    if reported.len() != instances.len() {
        bail!("{} pins reported for {} instances", reported.len(), instances.len());
    }
    let mut arrivals = BTreeMap::new();
    for instance in instances {
        let pin = format!("{instance}/Q");
        let [arrival] = reported.get(&pin).map(Vec::as_slice).unwrap_or_default() else {
            bail!("{pin} has no single clock arrival");
        };
        for edge in EDGES {
            let pair = match edge {
                Edge::Rise => arrival.rise,
                Edge::Fall => arrival.fall,
            };
            let Some((Some(early), Some(late))) = pair else { bail!("{pin} has no early and late {} arrival", edge.name()) };
            arrivals.insert((instance.clone(), edge), (early, late));
        }
    }
    Ok(arrivals)
}

/// The clock arc design timed in one session, with the written files of
/// `lib` and the kit's `kit` read in the order `reading` names.
fn time_clock_arcs(reading: Reading, lib: &Path, kit: &Path, instances: &[String]) -> Result<Timed> {
    let mut extra = vec![("NEJIT_KIT_LIBERTY", kit.display().to_string())];
    let script = match reading {
        Reading::Recipe => root().join(SCRIPT),
        Reading::KitFirst | Reading::KitLast => {
            let mut files = Vec::new();
            for entry in fs::read_dir(lib.join(CORNER))? {
                let path = entry?.path();
                if path.extension().is_some_and(|extension| extension == "lib") {
                    files.push(path);
                }
            }
            if files.is_empty() {
                bail!("no Liberty in {}", lib.join(CORNER).display());
            }
            files.sort();
            match reading {
                Reading::KitFirst => files.insert(0, kit.to_path_buf()),
                _ => files.push(kit.to_path_buf()),
            }
            extra.push(("NEJIT_LIBERTY", files.iter().map(|file| file.display().to_string()).collect::<Vec<_>>().join("\n")));
            root().join(IN_ORDER)
        }
    };
    let (text, _scratch) = session(&script, lib, Design::ClockArcs, &extra)?;
    Ok(Timed {
        warnings: (count(&text, "Warning 1110"), count(&text, "Warning 1111")),
        links: links(&text)?,
        arrivals: clock_arc_arrivals(&text, instances).with_context(|| format!("{}\n{text}", reading.name()))?,
        text,
    })
}

struct Row {
    reading: Reading,
    warnings: (usize, usize),
    instance: String,
    edge: Edge,
    arrival: f64,
    written: f64,
    kit: f64,
    source: Source,
    early_source: Source,
    /// the `when` of the kit's arcs that the written file leaves with the kit
    left: Vec<String>,
}

impl Row {
    fn source_name(&self) -> String {
        let name = |source: Source| match source {
            Source::Written => "written".to_string(),
            Source::Kit if self.left.is_empty() => "kit".to_string(),
            Source::Kit => format!("kit, when {}", self.left.join(", when ")),
        };
        if self.early_source == self.source {
            name(self.source)
        } else {
            format!("{} (early arrival {})", name(self.source), name(self.early_source))
        }
    }
}

fn arc_rows(reading: Reading, timed: &Timed, instances: &[ArcInstance]) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for instance in instances {
        for edge in EDGES {
            let context = format!("{}: {}/Q {}", reading.name(), instance.name, edge.name());
            let (early, late) = *timed.arrivals.get(&(instance.name.clone(), edge)).ok_or_else(|| anyhow!("{context} is not timed"))?;
            let (written, kit) = (instance.written_value(edge)?, instance.kit_value(edge)?);
            let source = source_of(late, written, kit).with_context(|| context.clone())?;
            let early_source = source_of(early, written, kit).with_context(|| format!("{context}, early"))?;
            let (first, last) = instance.expected(reading, edge)?;
            if (early - first).abs() > AGREE || (late - last).abs() > AGREE {
                bail!("{context}: arrival {early:.5}:{late:.5}, but its arcs give {first:.6}:{last:.6}");
            }
            let left = if reading == Reading::KitFirst { instance.left_with_kit()? } else { Vec::new() };
            rows.push(Row { reading, warnings: timed.warnings, instance: instance.name.clone(), edge, arrival: late, written, kit, source, early_source, left });
        }
    }
    Ok(rows)
}

fn print_rows(rows: &[Row]) {
    println!("\n{:<10} {:>9}  {:<11} {:<4} {:>9} {:>9} {:>9}  source", "session", "1110/1111", "instance", "edge", "arrival", "written", "kit");
    for row in rows {
        let warnings = format!("{}/{}", row.warnings.0, row.warnings.1);
        println!(
            "{:<10} {:>9}  {:<11} {:<4} {:>9.5} {:>9.6} {:>9.6}  {}",
            row.reading.name(),
            warnings,
            row.instance,
            row.edge.name(),
            row.arrival,
            row.written,
            row.kit,
            row.source_name()
        );
    }
}

fn clock_arc_netlist() -> paths::Design {
    paths::parse_verilog(&fs::read_to_string(root().join(CLOCK_ARCS)).unwrap()).unwrap()
}

#[test]
fn clock_to_q_arcs_come_from_the_file_the_reading_order_gives() {
    let lib = lib();
    let kit_file = kit_liberty();
    let netlist = clock_arc_netlist();
    check_clock_arc_netlist(&netlist).unwrap_or_else(|e| panic!("{e:#}"));
    let kit = liberty::read_file(&kit_file).unwrap_or_else(|e| panic!("{e:#}"));
    let instances = arc_instances(&netlist, &lib.join(CORNER), &kit).unwrap_or_else(|e| panic!("{e:#}"));
    let names: Vec<String> = instances.iter().map(|instance| instance.name.clone()).collect();
    let cells: BTreeSet<&str> = instances.iter().map(|instance| instance.cell.as_str()).collect();
    assert_eq!(cells, BTreeSet::from(["sg13g2_dfrbp_1", "sg13g2_sdfbbp_1"]));

    let mut rows = Vec::new();
    let mut timed = BTreeMap::new();
    for reading in READINGS {
        let session = time_clock_arcs(reading, &lib, &kit_file, &names).unwrap_or_else(|e| panic!("{e:#}"));
        rows.extend(arc_rows(reading, &session, &instances).unwrap_or_else(|e| panic!("{e:#}")));
        timed.insert(reading, session);
    }
    print_rows(&rows);
    let from_kit = |reading: Reading| -> BTreeSet<(String, Edge)> { rows.iter().filter(|row| row.reading == reading && row.source == Source::Kit).map(|row| (row.instance.clone(), row.edge)).collect() };
    let every_arc: BTreeSet<(String, Edge)> = names.iter().flat_map(|name| EDGES.map(|edge| (name.clone(), edge))).collect();

    // with_kit.tcl: every arc from the written files, without a warning
    let recipe = &timed[&Reading::Recipe];
    quiet(&recipe.text).unwrap_or_else(|e| panic!("OpenSTA: {e:#}\n{}", recipe.text));
    assert_eq!(recipe.warnings, (0, 0));
    assert!(from_kit(Reading::Recipe).is_empty(), "{:?}", from_kit(Reading::Recipe));
    for instance in &instances {
        assert_eq!(recipe.links[&instance.name], (instance.cell.clone(), format!("{}_{CORNER}", instance.cell)));
    }

    // kit first: an arc of the kit whose `when` the written file lacks stays
    // with the kit. SCE held high leaves it alone, and a driven SCE leaves it
    // beside the written arc, so the late arrival is the kit's and the early one the written file's.
    let kit_first = &timed[&Reading::KitFirst];
    assert_eq!(kit_first.warnings, (24, 48));
    let edges_of = |names: &[&str]| -> BTreeSet<(String, Edge)> { names.iter().flat_map(|name| EDGES.map(|edge| (name.to_string(), edge))).collect() };
    assert_eq!(from_kit(Reading::KitFirst), edges_of(&["scan_on", "scan_driven"]));
    let early_from_kit: BTreeSet<(String, Edge)> = rows.iter().filter(|row| row.reading == Reading::KitFirst && row.early_source == Source::Kit).map(|row| (row.instance.clone(), row.edge)).collect();
    assert_eq!(early_from_kit, edges_of(&["scan_on"]));
    for instance in &instances {
        let left = instance.left_with_kit().unwrap();
        let expected: &[&str] = if ["scan_on", "scan_driven"].contains(&instance.name.as_str()) { &["SCE"] } else { &[] };
        assert_eq!(left, expected, "{}", instance.name);
    }
    let warning = format!("Warning 1111: cell {KIT_LIBRARY}/sg13g2_sdfbbp_1 CLK -> Q timing group Reg Clk to Q not found in cell sg13g2_sdfbbp_1_{CORNER}/sg13g2_sdfbbp_1.");
    assert!(kit_first.text.lines().any(|line| line == warning), "{}", kit_first.text);

    // kit last: every arc from the kit
    let kit_last = &timed[&Reading::KitLast];
    assert_eq!(kit_last.warnings, (24, 48));
    assert_eq!(from_kit(Reading::KitLast), every_arc);
    assert!(rows.iter().filter(|row| row.reading != Reading::KitFirst).all(|row| row.early_source == row.source));
}

/// `text`, a written Liberty file, with the cell_rise of the first CLK to Q
/// arc doubled at ARC_SLEW and ARC_LOAD.
fn doubled_clock_to_q_rise(text: &str) -> Result<String> {
    let pin = text.find("\n    pin (Q) {\n").ok_or_else(|| anyhow!("no pin Q"))?;
    let timing = pin + text[pin..].find("related_pin : \"CLK\";").ok_or_else(|| anyhow!("no CLK to Q arc"))?;
    let table = timing + text[timing..].find("cell_rise (").ok_or_else(|| anyhow!("no cell_rise"))?;
    let end = table + text[table..].find('}').ok_or_else(|| anyhow!("cell_rise is not closed"))?;
    let lines: Vec<&str> = text[table..end].lines().collect();
    let index = |name: &str| -> Result<Vec<f64>> {
        let line = lines.iter().find(|line| line.trim_start().starts_with(name)).ok_or_else(|| anyhow!("no {name}"))?;
        let quoted = line.split('"').nth(1).ok_or_else(|| anyhow!("garbled {name}"))?;
        quoted.split(',').map(|value| value.trim().parse::<f64>().map_err(|_| anyhow!("garbled {name}"))).collect()
    };
    let row = grid_position(&index("index_1")?, ARC_SLEW, "index_1")?;
    let column = grid_position(&index("index_2")?, ARC_LOAD, "index_2")?;
    let rows: Vec<&str> = lines.iter().copied().filter(|line| line.trim_start().starts_with('"')).collect();
    let line = *rows.get(row).ok_or_else(|| anyhow!("cell_rise has no row {row}"))?;
    let quoted = line.split('"').nth(1).unwrap();
    let mut values: Vec<String> = quoted.split(", ").map(str::to_string).collect();
    let value: f64 = values.get(column).ok_or_else(|| anyhow!("row {row} has no column {column}"))?.parse()?;
    values[column] = format!("{:.6}", 2.0 * value);
    let doubled = line.replacen(quoted, &values.join(", "), 1);
    let at = table + text[table..end].find(line).unwrap();
    Ok(format!("{}{doubled}{}", &text[..at], &text[at + line.len()..]))
}

// a written file with its CLK to Q cell_rise doubled at the grid point, so
// the arrival follows the file and the arc that each reading times it from
#[test]
fn a_doubled_clock_to_q_value_moves_the_arrival() {
    let lib = lib();
    let kit_file = kit_liberty();
    let kit = liberty::read_file(&kit_file).unwrap();
    let netlist = clock_arc_netlist();
    let names: Vec<String> = netlist.instances.iter().map(|instance| instance.name.clone()).collect();
    for cell in ["sg13g2_dfrbp_1", "sg13g2_sdfbbp_1"] {
        let original = fs::read_to_string(lib.join(CORNER).join(format!("{cell}.lib"))).unwrap();
        let text = doubled_clock_to_q_rise(&original).unwrap();
        assert_eq!(original.lines().zip(text.lines()).filter(|(before, after)| before != after).count(), 1);
        let arcs = clock_arcs(&liberty::read(&original).unwrap(), cell).unwrap();
        let planted = clock_arcs(&liberty::read(&text).unwrap(), cell).unwrap();
        let ([arc], [doubled]) = (&arcs[..], &planted[..]) else { panic!("{arcs:?} {planted:?}") };
        assert!((doubled.rise - 2.0 * arc.rise).abs() < 1e-9 && doubled.fall == arc.fall && doubled.when == arc.when, "{doubled:?}");

        let folder = written_folder(&lib, &[cell], None);
        fs::write(folder.path().join(CORNER).join(format!("{cell}.lib")), &text).unwrap();
        let instances = arc_instances(&netlist, &folder.path().join(CORNER), &kit).unwrap_or_else(|e| panic!("{e:#}"));
        let mut rows = Vec::new();
        for reading in READINGS {
            let timed = time_clock_arcs(reading, folder.path(), &kit_file, &names).unwrap_or_else(|e| panic!("{e:#}"));
            rows.extend(arc_rows(reading, &timed, &instances).unwrap_or_else(|e| panic!("{cell} doubled: {e:#}")));
        }
        println!("\n{cell} with its CLK to Q cell_rise doubled from {:.6} to {:.6}", arc.rise, doubled.rise);
        print_rows(&rows);

        // the rise of every instance of the cell, in each reading
        let rise = |reading: Reading, instance: &str| rows.iter().find(|row| row.reading == reading && row.instance == instance && row.edge == Edge::Rise).unwrap().arrival;
        let moved = |arrival: f64| (arrival - doubled.rise).abs() <= AGREE;
        let of_cell: Vec<&str> = instances.iter().filter(|instance| instance.cell == cell).map(|instance| instance.name.as_str()).collect();
        for instance in &of_cell {
            assert!(moved(rise(Reading::Recipe, instance)), "with_kit: {instance}");
            assert!(!moved(rise(Reading::KitLast, instance)), "kit last: {instance}");
        }

        // with the kit first, the kit's `when SCE` arc alone times SCE held high
        let moved_kit_first: Vec<&str> = of_cell.iter().copied().filter(|instance| moved(rise(Reading::KitFirst, instance))).collect();
        let expected: &[&str] = if cell == "sg13g2_dfrbp_1" { &["ff"] } else { &["scan_off", "scan_driven"] };
        assert_eq!(moved_kit_first, expected);
    }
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

#[test]
fn the_clock_arc_checks_fail_on_garbled_and_unequal_input() {
    // the source, with written and kit values in both orders and arrivals just inside and past AGREE
    for (written, kit) in [(0.4, 0.5), (0.5, 0.4)] {
        assert_eq!(source_of(written + 0.0004, written, kit).unwrap(), Source::Written);
        assert_eq!(source_of(kit - 0.0004, written, kit).unwrap(), Source::Kit);
        assert!(source_of(written + 0.0006, written, kit).unwrap_err().to_string().contains("equals neither"));
        assert!(source_of(0.45, written, kit).unwrap_err().to_string().contains("equals neither"));
    }
    assert_eq!(source_of(0.4, 0.4, 0.4006).unwrap(), Source::Written);
    assert!(source_of(0.4, 0.4, 0.4004).unwrap_err().to_string().contains("source is unknown"));
    assert!(source_of(0.4004, 0.4004, 0.4).unwrap_err().to_string().contains("source is unknown"));

    // `when` on tied and driven pins
    let ties = BTreeMap::from([("SCE".to_string(), true), ("D".to_string(), false)]);
    for (when, state) in [("SCE", Holds::Always), ("!SCE", Holds::Never), ("(!D * SCE)", Holds::Always), ("D&SCE", Holds::Never), ("SCE & CLK", Holds::Maybe), ("!SCE&CLK", Holds::Never)] {
        assert_eq!(holds(when, &ties).unwrap(), state, "{when}");
    }
    for when in ["", "SCE | D", "SCE + D", "!(D & SCE)", "SCE&&D", "SCE'", "S-E"] {
        assert!(holds(when, &ties).is_err(), "{when:?}");
    }
    let arc = |when: Option<&str>, rise: f64| ClockArc { when: when.map(str::to_string), rise, fall: rise };
    let arcs = [arc(Some("SCE"), 0.6), arc(None, 0.5)];
    let chosen = |ties: &[(&str, bool)]| -> Vec<f64> {
        let ties = ties.iter().map(|(pin, level)| (pin.to_string(), *level)).collect();
        enabled(&arcs, &ties).unwrap().iter().map(|arc| arc.rise).collect()
    };
    assert_eq!(chosen(&[("SCE", true)]), [0.6]);
    assert_eq!(chosen(&[("SCE", false)]), [0.5]);
    assert_eq!(chosen(&[]), [0.6, 0.5]);

    // the written file's own tables, garbled
    let lib = lib();
    let text = fs::read_to_string(lib.join(CORNER).join("sg13g2_dfrbp_1.lib")).unwrap();
    let good = clock_arcs(&liberty::read(&text).unwrap(), "sg13g2_dfrbp_1").unwrap();
    assert_eq!(good.len(), 1);
    let q = "    pin (Q) {\n      direction : output;\n";
    let timing = "related_pin : \"CLK\";\n        timing_type : rising_edge;";
    assert_eq!(text.matches(q).count(), 1);
    for (garbled, cell, expected) in [
        (text.replacen(q, &format!("{q}      capacitance : 0.001;\n"), 1), "sg13g2_dfrbp_1", "has capacitance"),
        (text.replace("0.096600, ", "0.096700, "), "sg13g2_dfrbp_1", "is not a point of index_1"),
        (text.replace("0.023400, ", "0.023500, "), "sg13g2_dfrbp_1", "is not a point of index_2"),
        (text.replacen(timing, "related_pin : \"CLK\";\n        timing_type : falling_edge;", 1), "sg13g2_dfrbp_1", "timing_type falling_edge"),
        (text.replacen(timing, "related_pin : \"RESET_B\";\n        timing_type : rising_edge;", 1), "sg13g2_dfrbp_1", "no CLK to Q arc"),
        (text.clone(), "sg13g2_dfrbp_2", "cell sg13g2_dfrbp_2 is missing"),
    ] {
        assert_ne!(garbled.len(), 0);
        let error = format!("{:#}", clock_arcs(&liberty::read(&garbled).unwrap(), cell).unwrap_err());
        assert!(error.contains(expected), "expected `{expected}` in: {error}");
    }
    assert!(doubled_clock_to_q_rise(&text.replacen(q, "    pin (QQ) {\n      direction : output;\n", 1)).unwrap_err().to_string().contains("no pin Q"));
    assert!(doubled_clock_to_q_rise(&text.replace("0.096600, ", "0.096700, ")).unwrap_err().to_string().contains("is not a point of index_1"));

    // the netlist, with a shared clock, a shared output and an open Q
    let verilog = fs::read_to_string(root().join(CLOCK_ARCS)).unwrap();
    check_clock_arc_netlist(&paths::parse_verilog(&verilog).unwrap()).unwrap();
    for (from, to) in [(".CLK(CLK_SCAN_OFF)", ".CLK(CLK_FF)"), (".Q(Q_SCAN_OFF)", ".Q(Q_FF)"), (".Q(Q_SCAN_OFF)", ".Q()"), (".CLK(CLK_FF)", ".CLK(SCAN_ENABLE)")] {
        assert_eq!(verilog.matches(from).count(), 1);
        let netlist = paths::parse_verilog(&verilog.replace(from, to)).unwrap();
        assert!(check_clock_arc_netlist(&netlist).is_err(), "{to}");
    }

    // report_arrival lines
    let names = ["ff".to_string(), "scan_on".to_string()];
    let good = "link ff sg13g2_dfrbp_1 x\npin ff/Q\n(CLK_FF ^) r 0.40514:0.40514 f 0.37015:0.37015\npin scan_on/Q\n(CLK_SCAN_ON ^) r 0.56832:0.61315 f 0.48773:0.51852\nend\n";
    let arrivals = clock_arc_arrivals(good, &names).unwrap();
    assert_eq!(arrivals[&("scan_on".to_string(), Edge::Rise)], (0.56832, 0.61315));
    for garbled in [
        good.replace("pin scan_on/Q\n(CLK_SCAN_ON ^) r 0.56832:0.61315 f 0.48773:0.51852\n", ""),
        good.replace("r 0.40514:0.40514", "r ---:---"),
        good.replace("0.37015:0.37015", "0.37015:x"),
        good.replace("(CLK_FF ^) r", "(CLK_FF ^) r 0.1:0.1 f 0.1:0.1\n(CLK_FF v) r"),
        good.replace("end\n", "Error: y\nend\n"),
        good.replace("pin ff/Q", "pin spare/Q"),
    ] {
        assert!(clock_arc_arrivals(&garbled, &names).is_err(), "{garbled}");
    }
}
