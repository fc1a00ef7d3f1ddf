use nejit::liberty;
use std::fs;
use std::path::Path;

// every committed library reads back, names its corner and model sections,
// and says so where the corner lies above the models' qualified range
#[test]
fn committed_libraries_read_back_with_their_header() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib");
    let mut count = 0;
    for corner in fs::read_dir(&root).expect("lib folder") {
        let corner = corner.unwrap().path();
        let name = corner.file_name().unwrap().to_string_lossy().to_string();
        for file in fs::read_dir(&corner).unwrap() {
            let path = file.unwrap().path();
            let text = fs::read_to_string(&path).unwrap();
            let library = liberty::read(&text).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
            let comment = library.attribute("comment").unwrap_or_default();
            assert!(comment.contains(&name) && comment.contains("cornerMOSlv.lib mos_ss"), "{}: {comment}", path.display());
            let temperature: f64 = library.attribute("nom_temperature").unwrap().parse().unwrap();
            assert_eq!(temperature > 125.0, comment.contains("extrapolated above 125 C"), "{}", path.display());
            assert_eq!(library.attribute("nom_voltage"), Some("1.08"));
            assert_eq!(library.children("cell").count(), 1);
            count += 1;
        }
    }
    assert!(count > 0, "no library under lib/");
}

fn libraries() -> Vec<(std::path::PathBuf, liberty::Group)> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib");
    let mut out = Vec::new();
    for corner in fs::read_dir(&root).expect("lib folder") {
        for file in fs::read_dir(corner.unwrap().path()).unwrap() {
            let path = file.unwrap().path();
            let library = liberty::read(&fs::read_to_string(&path).unwrap()).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
            out.push((path, library));
        }
    }
    assert!(!out.is_empty(), "no library under lib/");
    out
}

fn tables<'a>(group: &'a liberty::Group, out: &mut Vec<&'a liberty::Group>) {
    if group.complex("values").is_some() {
        out.push(group);
    }
    for child in &group.groups {
        tables(child, out);
    }
}

// every table of the committed libraries fits its index, which the CI
// rebuild and the unseen-point check read with --index-from and --lib
#[test]
fn every_committed_table_fits_its_index() {
    for (path, library) in libraries() {
        let mut found = Vec::new();
        tables(&library, &mut found);
        assert!(!found.is_empty());
        for table in found {
            table.table().unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
        }
    }
}
