use nejit::checks::paths::{self, CLOCK_PORT, ENDPOINTS, LOAD, PERIOD, SLEW, SPEF, VERILOG};
use nejit::corner::caveat_at;
use nejit::sta::{self, CELLS, CORNERS};
use std::collections::BTreeSet;
use std::fs;
use std::os::unix::fs::symlink;
use std::path::{Path, PathBuf};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

// lib/ lacks ss_150C_1v08 until its characterisation lands, and these tests
// fail on it rather than skip
fn lib() -> PathBuf {
    let lib = std::env::var_os("NEJIT_STA_LIB").filter(|v| !v.is_empty()).map(PathBuf::from).unwrap_or_else(|| root().join("lib"));
    if let Err(error) = sta::libraries(&lib) {
        panic!("{} does not hold all six cells at all three corners (set NEJIT_STA_LIB to a folder that does): {error:#}", lib.display());
    }
    lib
}

fn multi(lib: &Path) -> anyhow::Result<String> {
    let scratch = tempfile::tempdir()?;
    sta::run_script(lib, &scratch.path().join("corners.log"))
}

fn single(lib: &Path, corner: &str) -> paths::Arrivals {
    let scratch = tempfile::tempdir().expect("scratch folder");
    sta::single_corner(lib, corner, scratch.path()).unwrap_or_else(|e| panic!("{corner} alone on {}: {e:#}", lib.display()))
}

/// A lib folder whose corner folders link to those of `lib` as `map` says.
fn linked(lib: &Path, map: &[(&str, &str)]) -> tempfile::TempDir {
    let folder = tempfile::tempdir().expect("lib folder");
    for (name, target) in map {
        symlink(lib.join(target).canonicalize().expect("corner folder"), folder.path().join(name)).expect("link");
    }
    folder
}

/// A lib folder of links to every file of `lib` but the one of `cell` at `corner`.
fn without(lib: &Path, corner: &str, cell: &str) -> tempfile::TempDir {
    let folder = tempfile::tempdir().expect("lib folder");
    for (name, _) in CORNERS {
        fs::create_dir(folder.path().join(name)).unwrap();
        for kept in CELLS {
            if (name, kept) != (corner, cell) {
                let file = format!("{kept}.lib");
                symlink(lib.join(name).join(&file).canonicalize().expect("Liberty"), folder.path().join(name).join(&file)).unwrap();
            }
        }
    }
    folder
}

#[test]
fn every_corner_in_one_session_agrees_with_that_corner_alone() {
    let lib = lib();
    let files = sta::libraries(&lib).unwrap_or_else(|e| panic!("{e:#}"));
    assert_eq!(files.len(), 18);
    let text = multi(&lib).unwrap_or_else(|e| panic!("{e:#}"));
    let sections = sta::parse(&text).unwrap_or_else(|e| panic!("{e:#}"));
    assert_eq!(sections.len(), 3);
    for (section, (corner, temperature)) in sections.iter().zip(CORNERS) {
        assert_eq!(section.corner, corner);
        assert_eq!(section.caveat, caveat_at(temperature), "{corner}");
        assert!(section.setup.met, "{corner}: {:?}", section.setup);
        let difference = sta::agree(corner, &section.arrivals, &single(&lib, corner)).unwrap_or_else(|e| panic!("{e:#}"));
        assert!(difference <= sta::TOLERANCE_NS, "{corner}: {difference}");
    }

    // the caveat under ss_150C_1v08, word for word, on its own `# ` line
    let hot = text.split("corner ss_150C_1v08\n").nth(1).expect("a section of ss_150C_1v08");
    assert_eq!(hot.lines().next(), Some(format!("# {}", caveat_at(150.0).unwrap()).as_str()), "{text}");
    assert_eq!(text.matches("extrapolated").count(), 1, "{text}");

    // each corner is timed on its own files: the end of the chain is later at -40 C
    let q = ENDPOINTS.iter().position(|e| e.pin == "ff4/Q" && e.rise).unwrap();
    assert!(sections[1].late[q] > sections[0].late[q], "{} against {}", sections[1].late[q], sections[0].late[q]);
}

// the planted fault: one read_spef without -corner for all three corners
#[test]
fn parasitics_read_once_fail_the_comparison() {
    let lib = lib();
    let text = fs::read_to_string(root().join(sta::SCRIPT)).unwrap();
    let per_corner = "foreach corner $corners {\n  read_spef -corner $corner $design_spef\n}\n";
    assert!(text.contains(per_corner));
    let scratch = tempfile::tempdir().unwrap();
    let script = scratch.path().join("once.tcl");
    fs::write(&script, text.replace(per_corner, "read_spef $design_spef\n")).unwrap();
    let lib_dir = lib.canonicalize().unwrap().display().to_string();
    let output = paths::run_script(&script, &[("NEJIT_STA_LIB", lib_dir)], &scratch.path().join("once.log")).unwrap_or_else(|e| panic!("{e:#}"));
    let sections = sta::parse(&output).unwrap_or_else(|e| panic!("{e:#}"));
    let cold = &sections[1];
    let error = format!("{:#}", sta::agree(&cold.corner, &cold.arrivals, &single(&lib, &cold.corner)).unwrap_err());
    assert!(error.contains("more than 0.001 ns"), "{error}");
}

// the planted swap: two corner folders exchanged, each file still named for
// its own corner, so OpenSTA reads them without a word; a stand-in 150 C
// folder made from the 125 C files cannot show the swap of those two
#[test]
fn swapped_corner_folders_fail_the_comparison() {
    let lib = lib();
    for (first, second) in [("ss_125C_1v08", "ss_m40C_1v08"), ("ss_125C_1v08", "ss_150C_1v08"), ("ss_m40C_1v08", "ss_150C_1v08")] {
        let map: Vec<(&str, &str)> = CORNERS
            .iter()
            .map(|(name, _)| match *name {
                name if name == first => (name, second),
                name if name == second => (name, first),
                name => (name, name),
            })
            .collect();
        let swapped = linked(&lib, &map);
        let text = multi(swapped.path()).unwrap_or_else(|e| panic!("{e:#}"));
        let sections = sta::parse(&text).unwrap_or_else(|e| panic!("{e:#}"));
        for section in &sections {
            let outcome = sta::agree(&section.corner, &section.arrivals, &single(&lib, &section.corner));
            if section.corner == first || section.corner == second {
                let error = format!("{:#}", outcome.err().unwrap_or_else(|| panic!("{first} and {second} swapped, {} still agrees with its own files: the two folders time alike", section.corner)));
                assert!(error.contains("more than 0.001 ns"), "{error}");
            } else {
                assert!(outcome.is_ok(), "{first} and {second} swapped: {outcome:?}");
            }
        }
    }
}

#[test]
fn a_folder_missing_any_one_file_fails() {
    let lib = lib();
    for (corner, _) in CORNERS {
        for cell in CELLS {
            let folder = without(&lib, corner, cell);
            let missing = format!("{corner}/{cell}.lib");
            let error = format!("{:#}", sta::libraries(folder.path()).unwrap_err());
            assert!(error.contains(&missing), "{error}");
            let error = format!("{:#}", multi(folder.path()).unwrap_err());
            assert!(error.contains("ended with") && error.contains("missing Liberty") && error.contains(&missing), "{error}");
        }
    }
}

#[test]
fn a_corner_name_typo_fails() {
    let lib = lib();
    let typo = linked(&lib, &[("ss_125C_1v08", "ss_125C_1v08"), ("ss_m40C_1v8", "ss_m40C_1v08"), ("ss_150C_1v08", "ss_150C_1v08")]);
    assert!(format!("{:#}", sta::libraries(typo.path()).unwrap_err()).contains("ss_m40C_1v08/sg13g2_dfrbp_1.lib"));
    let error = format!("{:#}", multi(typo.path()).unwrap_err());
    assert!(error.contains("missing Liberty"), "{error}");

    // a section under another name in the output
    let text = multi(&lib).unwrap_or_else(|e| panic!("{e:#}"));
    let error = format!("{:#}", sta::parse(&text.replace("corner ss_m40C_1v08\n", "corner ss_m40C_1v8\n")).unwrap_err());
    assert!(error.contains("expected `corner ss_m40C_1v08`"), "{error}");
}

#[test]
fn a_warning_an_error_or_a_lost_section_fails() {
    let lib = lib();
    let text = multi(&lib).unwrap_or_else(|e| panic!("{e:#}"));
    sta::parse(&text).unwrap_or_else(|e| panic!("{e:#}"));
    let caveat = format!("# {}\n", caveat_at(150.0).unwrap());
    let hot_at = text.find("corner ss_150C_1v08\n").unwrap();
    let cases = [
        ("warns", format!("Warning 1110: ss_125C_1v08/sg13g2_lgcp_1.lib line 70, pg_pin VDD not found.\n{text}")),
        ("error", format!("{text}Error: corners.tcl, 1 boom\n")),
        ("lacks the caveat", text.replace(&caveat, "")),
        ("not its caveat", text.replace(&caveat, &caveat.replace("at 150 C", "at 150  C"))),
        ("ends before corner ss_150C_1v08", text[..hot_at].to_string()),
    ];
    for (expected, garbled) in cases {
        let error = format!("{:#}", sta::parse(&garbled).unwrap_err());
        assert!(error.contains(expected), "expected `{expected}` in: {error}");
    }
}

// a 150 C folder that is a plain copy of the 125 C one reads libraries of the
// same name twice, and OpenSTA's one warning fails the run
#[test]
fn a_copied_corner_warns_and_fails() {
    let lib = lib();
    let copied = linked(&lib, &[("ss_125C_1v08", "ss_125C_1v08"), ("ss_m40C_1v08", "ss_m40C_1v08"), ("ss_150C_1v08", "ss_125C_1v08")]);
    let text = multi(copied.path()).unwrap_or_else(|e| panic!("{e:#}"));
    let error = format!("{:#}", sta::parse(&text).unwrap_err());
    assert!(error.contains("Warning 1140"), "{error}");
}

// a garbled Liberty file stops OpenSTA with an error and a non-zero exit
#[test]
fn a_garbled_liberty_file_fails() {
    let lib = lib();
    let folder = without(&lib, "ss_m40C_1v08", "sg13g2_dlhq_1");
    let text = fs::read_to_string(lib.join("ss_m40C_1v08/sg13g2_dlhq_1.lib")).unwrap();
    fs::write(folder.path().join("ss_m40C_1v08/sg13g2_dlhq_1.lib"), &text[..text.len() / 2]).unwrap();
    let error = format!("{:#}", multi(folder.path()).unwrap_err());
    assert!(error.contains("ended with"), "{error}");
}

/// The value of `set NAME VALUE` in a Tcl file, a braced list as its words.
fn tcl_set(text: &str, name: &str) -> String {
    let text = format!("\n{text}");
    let key = format!("\nset {name} ");
    let start = text.find(&key).unwrap_or_else(|| panic!("no `set {name}`")) + key.len();
    let rest = &text[start..];
    if let Some(list) = rest.strip_prefix('{') {
        list[..list.find('}').unwrap()].split_whitespace().collect::<Vec<_>>().join(" ")
    } else {
        rest.lines().next().unwrap().trim().to_string()
    }
}

// the script's design, constraints, corners, cells, endpoints and caveat are
// those of the Rust code, so they cannot drift apart
#[test]
fn the_script_is_held_to_the_paths_check_and_the_caveat() {
    let text = fs::read_to_string(root().join(sta::SCRIPT)).unwrap();
    let names: Vec<&str> = CORNERS.iter().map(|(name, _)| *name).collect();
    assert_eq!(tcl_set(&text, "corners"), names.join(" "));
    assert_eq!(tcl_set(&text, "cells"), CELLS.join(" "));
    assert_eq!(tcl_set(&text, "design_verilog"), VERILOG);
    assert_eq!(tcl_set(&text, "design_spef"), SPEF);
    let design = paths::parse_verilog(&fs::read_to_string(root().join(VERILOG)).unwrap()).unwrap();
    assert_eq!(tcl_set(&text, "design_top"), design.name);
    assert_eq!(tcl_set(&text, "clock_port"), CLOCK_PORT);
    let number = |name| tcl_set(&text, name).parse::<f64>().unwrap();
    assert!((number("period") - PERIOD * 1e9).abs() < 1e-12);
    assert!((number("input_slew") - SLEW * 1e9).abs() < 1e-12);
    assert!((number("output_load") - LOAD * 1e12).abs() < 1e-12);
    let pins: BTreeSet<&str> = ENDPOINTS.iter().map(|e| e.pin).collect();
    let listed = tcl_set(&text, "endpoint_pins");
    assert_eq!(listed.split(' ').collect::<BTreeSet<_>>(), pins);

    // the caveat word for word, for the one corner above 125 C
    for (corner, temperature) in CORNERS {
        let quoted = caveat_at(temperature).map(|caveat| format!("  {corner} \"{caveat}\"]"));
        match quoted {
            Some(line) => assert!(text.contains(&line), "{} lacks: {line}", sta::SCRIPT),
            None => assert!(!text.contains(&format!("  {corner} \"")), "{corner}"),
        }
    }
    // the parasitics for each corner: read once without -corner, OpenSTA
    // 3.1.0 moves the arrivals of the corners after the first by up to 1 ps
    assert!(text.contains("  read_spef -corner $corner $design_spef\n"));
    // and the same constraints as sta/paths.tcl
    let paths_tcl = fs::read_to_string(root().join("sta/paths.tcl")).unwrap();
    for line in ["set_propagated_clock [all_clocks]", "set_input_delay [expr {$period / 2.0}] -clock clk [all_inputs -no_clocks]", "sta::find_timing -full_update"] {
        assert!(text.contains(line) && paths_tcl.contains(line), "{line}");
    }
}

// the committed report is what its own first line makes of the committed
// lib/ now, word for word, and names no folder of the machine that made it
#[test]
fn the_committed_report_is_made_afresh_by_its_command() {
    let path = root().join("reports/sta_corners.txt");
    let committed = fs::read_to_string(&path)
        .unwrap_or_else(|e| panic!("{}: {e}; it is made by `nejit sta corners --lib lib --report reports/sta_corners.txt` once lib/ holds all three corners", path.display()));
    let first = committed.lines().next().unwrap_or_default();
    assert_eq!(first, "# made by: nejit sta corners --lib lib --report reports/sta_corners.txt");
    for folder in ["/work/", "/tmp/", "/root/", "/home/", root().to_str().unwrap()] {
        assert!(!committed.contains(folder), "the report names {folder}");
    }
    let command = first.strip_prefix("# made by: ").unwrap();
    let scratch = tempfile::tempdir().unwrap();
    let fresh = sta::make_report(Path::new("lib"), command, scratch.path()).unwrap_or_else(|e| panic!("{e:#}"));
    assert_eq!(committed, fresh);
}
