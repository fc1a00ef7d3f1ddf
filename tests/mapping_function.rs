use nejit::checks::mapping;
use nejit::corner::Corner;
use nejit::kit::Kit;
use std::fs;
use std::path::{Path, PathBuf};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn corner(kit: &Kit) -> Corner {
    Corner::load(&root().join("corners/ss_125C_1v08.toml"), kit).expect("corner")
}

/// A lib folder holding the committed lgcp and the given dfrbp text.
fn lib_with(dfrbp: &str) -> (tempfile::TempDir, PathBuf) {
    let lib = tempfile::tempdir().expect("lib folder");
    let folder = lib.path().join("ss_125C_1v08");
    fs::create_dir_all(&folder).unwrap();
    fs::copy(root().join("lib/ss_125C_1v08/sg13g2_lgcp_1.lib"), folder.join("sg13g2_lgcp_1.lib")).unwrap();
    fs::write(folder.join("sg13g2_dfrbp_1.lib"), dfrbp).unwrap();
    let path = lib.path().to_path_buf();
    (lib, path)
}

fn committed_dfrbp() -> String {
    fs::read_to_string(root().join("lib/ss_125C_1v08/sg13g2_dfrbp_1.lib")).unwrap()
}

#[test]
fn the_committed_library_is_proved_and_matches_ngspice() {
    let kit = Kit::from_env().expect("kit");
    let build = tempfile::tempdir().unwrap();
    let (_, outcome) = mapping::check(&kit, &corner(&kit), &root().join("lib"), build.path(), Some(1)).expect("check ran");
    println!("{}", mapping::render(&outcome));
    assert!(outcome.problems.is_empty(), "{:?}", outcome.problems);
    assert!(outcome.findings.iter().any(|f| f.starts_with("equivalence:") && f.contains(": proved")));
    for cell in ["sg13g2_dfrbp_1", "sg13g2_lgcp_1"] {
        assert!(outcome.findings.iter().any(|f| f.starts_with(&format!("function of {cell}:")) && f.ends_with("explained by the Liberty model")));
    }
}

// Q and Q_N carry each other's function; dfflibmap follows the swapped
// function and drives bank_b from Q_N, so the netlist still proves equal on
// the copy's own behaviour and only the ngspice trace can catch it
#[test]
fn swapped_iq_and_iqn_fail_on_the_function() {
    let kit = Kit::from_env().expect("kit");
    let build = tempfile::tempdir().unwrap();
    let swapped = fs::read_to_string(root().join("tests/cases/mapping/sg13g2_dfrbp_1_iq_swapped.lib")).unwrap();
    let (_lib, lib) = lib_with(&swapped);
    let (_, outcome) = mapping::check(&kit, &corner(&kit), &lib, build.path(), Some(1)).expect("check ran");
    println!("{}", mapping::render(&outcome));
    let netlist = fs::read_to_string(build.path().join("mapping/ss_125C_1v08/mapped.v")).unwrap();
    assert!(netlist.contains(".Q_N(bank_b[0])"), "the copy no longer maps bank_b onto Q_N");
    assert!(
        outcome.problems.iter().any(|p| p.starts_with("function of sg13g2_dfrbp_1: no starting state of the Liberty model gives what ngspice gave")),
        "the swapped copy passed the function comparison: {:?}",
        outcome.problems
    );
    assert_eq!(outcome.problems.len(), 1, "{:?}", outcome.problems);
}

#[test]
fn a_missing_or_garbled_library_fails() {
    let kit = Kit::from_env().expect("kit");
    let corner = corner(&kit);
    let build = tempfile::tempdir().unwrap();

    let empty = tempfile::tempdir().unwrap();
    let error = mapping::check(&kit, &corner, empty.path(), build.path(), Some(1)).unwrap_err();
    assert!(format!("{error:#}").contains("is missing"), "{error:#}");

    let text = committed_dfrbp();
    let (_lib, cut) = lib_with(&text[..text.len() / 2]);
    let error = mapping::check(&kit, &corner, &cut, build.path(), Some(1)).unwrap_err();
    assert!(format!("{error:#}").contains("reading"), "{error:#}");

    let (_lib, unread) = lib_with(&text.replace("function : \"IQN\";", ""));
    let error = mapping::check(&kit, &corner, &unread, build.path(), Some(1)).unwrap_err();
    assert!(format!("{error:#}").contains("output Q_N has no function"), "{error:#}");
}
