use nejit::checks::{header_fits, Kind};
use nejit::corner::Corner;
use nejit::kit::Kit;
use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const CORNER: &str = "ss_125C_1v08";
const CELLS: [&str; 6] = ["sg13g2_lgcp_1", "sg13g2_slgcp_1", "sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1"];

// each planted header and the reason that the checks must give
const PLANTED: [(&str, &str); 23] = [
    ("nom_temperature_25", "the library group gives nom_temperature 25, not 125"),
    ("nom_voltage_1v2", "the library group gives nom_voltage 1.2, not 1.08"),
    ("operating_temperature_25", "operating_conditions (ss_125C_1v08) gives temperature 25, not 125"),
    ("operating_voltage_1v2", "operating_conditions (ss_125C_1v08) gives voltage 1.2, not 1.08"),
    ("operating_process_2", "operating_conditions (ss_125C_1v08) gives process 2, not 1"),
    ("nom_process_missing", "the library group has no nom_process"),
    ("nom_voltage_missing", "the library group has no nom_voltage"),
    ("operating_temperature_missing", "operating_conditions (ss_125C_1v08) has no temperature"),
    ("default_missing", "the library group has no default_operating_conditions"),
    ("default_other", "default_operating_conditions is ss_m40C_1v08, not the corner ss_125C_1v08"),
    ("operating_group_other", "no operating_conditions group is named ss_125C_1v08"),
    ("nom_temperature_twice", "the library group gives nom_temperature 2 times"),
    ("nom_temperature_garbled", "the library group gives nom_temperature as \"125C\", which is not a number"),
    ("operating_voltage_garbled", "attribute voltage does not end with ; (found ',' at line 27)"),
    ("unclosed", "attribute voltage does not end with ; (found '}' at line 28)"),
    ("nom_voltage_above", "the library group gives nom_voltage 1.0800011, not 1.08"),
    ("nom_voltage_below", "the library group gives nom_voltage 1.0799989, not 1.08"),
    ("nom_temperature_above", "the library group gives nom_temperature 125.0000011, not 125"),
    ("nom_temperature_below", "the library group gives nom_temperature 124.9999989, not 125"),
    ("operating_voltage_above", "operating_conditions (ss_125C_1v08) gives voltage 1.0800011, not 1.08"),
    ("operating_voltage_below", "operating_conditions (ss_125C_1v08) gives voltage 1.0799989, not 1.08"),
    ("operating_temperature_above", "operating_conditions (ss_125C_1v08) gives temperature 125.0000011, not 125"),
    ("operating_temperature_below", "operating_conditions (ss_125C_1v08) gives temperature 124.9999989, not 125"),
];

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn corner(kit: &Kit, name: &str) -> Corner {
    Corner::load(&root().join("corners").join(format!("{name}.toml")), kit).expect("corner")
}

fn case(name: &str) -> String {
    fs::read_to_string(root().join("tests/cases/headers").join(format!("{name}.lib"))).expect("planted header")
}

/// A scratch project: a lib folder of the corner holding `files`, a build
/// folder that is not made yet, and an ngspice on the PATH that leaves a mark
/// and fails, so that any deck run shows.
struct Scratch {
    folder: tempfile::TempDir,
}

impl Scratch {
    fn new(files: &[(&str, String)]) -> Scratch {
        let folder = tempfile::tempdir().expect("scratch folder");
        let corner = folder.path().join("lib").join(CORNER);
        fs::create_dir_all(&corner).unwrap();
        for (cell, text) in files {
            fs::write(corner.join(format!("{cell}.lib")), text).unwrap();
        }
        let bin = folder.path().join("bin");
        fs::create_dir(&bin).unwrap();
        let ngspice = bin.join("ngspice");
        fs::write(&ngspice, format!("#!/bin/sh\ntouch {}\nexit 1\n", folder.path().join("ngspice_ran").display())).unwrap();
        fs::set_permissions(&ngspice, fs::Permissions::from_mode(0o755)).unwrap();
        Scratch { folder }
    }

    fn path(&self, name: &str) -> PathBuf {
        self.folder.path().join(name)
    }

    /// One check at the corner with its default cells, with the scratch ngspice first on the PATH.
    fn check(&self, kind: Kind) -> Output {
        let path = format!("{}:{}", self.path("bin").display(), std::env::var("PATH").unwrap_or_default());
        Command::new(env!("CARGO_BIN_EXE_nejit"))
            .current_dir(root())
            .env("PATH", path)
            .env("RUST_BACKTRACE", "0")
            .args(["-j", "1", "--build"])
            .arg(self.path("build"))
            .args(["check", kind.name(), "--corner", &format!("corners/{CORNER}.toml"), "--lib"])
            .arg(self.path("lib"))
            .arg("--report")
            .arg(self.path("report.txt"))
            .output()
            .expect("nejit starts")
    }

    /// Fails unless the check failed with `reason` and neither ngspice nor a build folder was touched.
    fn fails_before_ngspice(&self, kind: Kind, reason: &str) {
        let output = self.check(kind);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{} passed:\n{stderr}", kind.name());
        assert!(stderr.contains(reason), "{} did not say {reason:?}:\n{stderr}", kind.name());
        assert!(!self.path("ngspice_ran").exists(), "{} started ngspice:\n{stderr}", kind.name());
        assert!(!self.path("build").exists(), "{} made its build folder:\n{stderr}", kind.name());
    }
}

/// The committed files of the corner, with `planted` in place of sg13g2_dlhq_1, the last cell of cells/all.list.
fn committed_with(planted: &str) -> Vec<(&'static str, String)> {
    CELLS
        .iter()
        .map(|cell| match *cell {
            "sg13g2_dlhq_1" => (*cell, planted.to_string()),
            _ => (*cell, fs::read_to_string(root().join("lib").join(CORNER).join(format!("{cell}.lib"))).unwrap()),
        })
        .collect()
}

#[test]
fn committed_files_fit_their_own_corner_alone() {
    let kit = Kit::from_env().expect("kit");
    let corners = ["ss_125C_1v08", "ss_m40C_1v08", "ss_150C_1v08"].map(|name| corner(&kit, name));
    for own in &corners {
        for cell in CELLS {
            let path = root().join("lib").join(&own.name).join(format!("{cell}.lib"));
            let text = fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
            header_fits(&text, own).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
            for other in corners.iter().filter(|c| c.name != own.name) {
                assert!(header_fits(&text, other).is_err(), "{} was taken at {}", path.display(), other.name);
            }
        }
    }
}

#[test]
fn the_header_is_held_to_the_corner_within_the_tolerance() {
    let kit = Kit::from_env().expect("kit");
    let corner = corner(&kit, CORNER);
    let header = case("header");
    header_fits(&header, &corner).unwrap_or_else(|e| panic!("the cut header: {e:#}"));

    // just inside the tolerance both ways
    for (line, within) in [
        ("  nom_voltage : 1.08;", ["  nom_voltage : 1.0800009;", "  nom_voltage : 1.0799991;"]),
        ("  nom_temperature : 125;", ["  nom_temperature : 125.0000009;", "  nom_temperature : 124.9999991;"]),
        ("    voltage : 1.08;", ["    voltage : 1.0800009;", "    voltage : 1.0799991;"]),
        ("    temperature : 125;", ["    temperature : 125.0000009;", "    temperature : 124.9999991;"]),
    ] {
        assert_eq!(header.matches(line).count(), 1, "{line}");
        for replacement in within {
            header_fits(&header.replace(line, replacement), &corner).unwrap_or_else(|e| panic!("{replacement}: {e:#}"));
        }
    }

    for (name, reason) in PLANTED {
        let error = format!("{:#}", header_fits(&case(name), &corner).expect_err(name));
        assert!(error.contains(reason), "{name}: {error}");
    }
}

#[test]
fn every_check_fails_on_a_planted_header_before_ngspice() {
    for (name, reason) in PLANTED {
        let scratch = Scratch::new(&committed_with(&case(name)));
        for kind in Kind::ALL {
            scratch.fails_before_ngspice(kind, reason);
            scratch.fails_before_ngspice(kind, "reading the header of ");
        }
    }
}

#[test]
fn every_check_names_every_missing_cell() {
    let alone = fs::read_to_string(root().join("lib").join(CORNER).join("sg13g2_dlhq_1.lib")).unwrap();
    let scratch = Scratch::new(&[("sg13g2_dlhq_1", alone)]);
    for kind in Kind::ALL {
        let output = scratch.check(kind);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{} passed on one file:\n{stderr}", kind.name());
        let line = stderr.lines().find(|line| line.contains("sg13g2_lgcp_1")).unwrap_or_else(|| panic!("{}:\n{stderr}", kind.name()));
        for cell in CELLS.iter().filter(|cell| **cell != "sg13g2_dlhq_1") {
            assert!(line.contains(cell), "{} did not name {cell}:\n{stderr}", kind.name());
        }
        assert!(!line.contains("sg13g2_dlhq_1.lib") && !line.contains("sg13g2_dlhq_1,"), "{}: {line}", kind.name());
        assert!(!scratch.path("ngspice_ran").exists(), "{} started ngspice:\n{stderr}", kind.name());
        assert!(!scratch.path("build").exists(), "{} made its build folder:\n{stderr}", kind.name());
    }
}
