use nejit::checks::{report_covers, Kind};
use std::fs;
use std::path::Path;

// CI checks only a sample afresh, so every committed corner folder stands on
// a passing report of every check, made on its files as they are
#[test]
fn every_committed_corner_is_covered_by_its_reports() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let lib = root.join("lib");
    let mut corners: Vec<String> = fs::read_dir(&lib)
        .expect("lib/")
        .map(|entry| entry.expect("folder entry").path())
        .filter(|path| path.is_dir())
        .map(|path| path.file_name().expect("folder name").to_string_lossy().to_string())
        .collect();
    corners.sort();
    assert!(!corners.is_empty(), "lib/ holds no corner folder");

    let mut uncovered = Vec::new();
    for corner in &corners {
        for kind in Kind::ALL {
            let path = root.join("reports").join(kind.report_file(corner));
            let outcome = fs::read_to_string(&path)
                .map_err(|e| anyhow::anyhow!("{} is missing: {e}", path.display()))
                .and_then(|text| report_covers(kind, &text, &lib.join(corner)));
            if let Err(error) = outcome {
                uncovered.push(format!("{corner} {}: {error:#}", kind.name()));
            }
        }
    }
    assert!(uncovered.is_empty(), "committed libraries not covered by their reports:\n{}", uncovered.join("\n"));
}
