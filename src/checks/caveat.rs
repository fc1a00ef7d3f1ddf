use crate::liberty;
use anyhow::{anyhow, bail, Context, Result};
use std::path::{Path, PathBuf};

/// Passes when the comment of the library group of a Liberty text holds
/// `caveat` as one of its parts separated by `; `. The statement anywhere
/// else in the file does not count.
pub fn liberty_states(text: &str, caveat: &str) -> Result<()> {
    let library = liberty::read(text)?;
    if library.kind != "library" {
        bail!("the file opens a {} group, not a library group", library.kind);
    }
    let comments: Vec<&str> = library.attributes.iter().filter(|(name, _)| name == "comment").map(|(_, value)| value.as_str()).collect();
    match comments[..] {
        [comment] if comment.split("; ").any(|part| part == caveat) => Ok(()),
        [_] => bail!("the comment of library {} lacks the caveat", library.args.join(", ")),
        [] => bail!("library {} has no comment", library.args.join(", ")),
        _ => bail!("library {} has {} comments", library.args.join(", "), comments.len()),
    }
}

/// Passes when a report holds the whole line `# CAVEAT`.
pub fn report_states(text: &str, caveat: &str) -> Result<()> {
    let wanted = format!("# {caveat}");
    if text.lines().any(|line| line.trim_end() == wanted) {
        Ok(())
    } else {
        bail!("no line `{wanted}`")
    }
}

/// A file ending in `.lib` is held to `liberty_states`, any other to `report_states`.
pub fn file_states(path: &Path, caveat: &str) -> Result<()> {
    read_text(path).and_then(|text| held(path, &text, caveat)).with_context(|| format!("{}", path.display()))
}

fn held(path: &Path, text: &str, caveat: &str) -> Result<()> {
    if path.extension().is_some_and(|extension| extension == "lib") {
        liberty_states(text, caveat)
    } else {
        report_states(text, caveat)
    }
}

fn read_text(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).map_err(|error| anyhow!("cannot be read ({error})"))?;
    as_text(bytes)
}

fn as_text(bytes: Vec<u8>) -> Result<String> {
    String::from_utf8(bytes).map_err(|_| anyhow!("is not UTF-8 text"))
}

/// The outputs of one corner in a project folder that were read, and a line
/// for each miss among them.
#[derive(Debug, Default)]
pub struct Outputs {
    pub read: Vec<PathBuf>,
    pub misses: Vec<String>,
}

/// Reads every output of `corner` under `root`: each file of `lib/CORNER`,
/// which must hold a Liberty file for each of `cells`, and each file under
/// `reports/` that names the corner in its file name or its text.
pub fn corner_outputs(root: &Path, corner: &str, caveat: &str, cells: &[String]) -> Outputs {
    let mut outputs = Outputs::default();
    if corner.is_empty() {
        outputs.misses.push("no corner is named".to_string());
        return outputs;
    }
    let shown = |path: &Path| path.strip_prefix(root).unwrap_or(path).display().to_string();

    // liberty folder
    let folder = root.join("lib").join(corner);
    if folder.is_dir() {
        for cell in cells {
            if !folder.join(format!("{cell}.lib")).is_file() {
                outputs.misses.push(format!("lib/{corner}/{cell}.lib is missing"));
            }
        }
        match files_under(&folder) {
            Ok(files) => {
                for path in files {
                    // every file here is held to the Liberty rule, whatever its name
                    let outcome = read_text(&path).and_then(|text| liberty_states(&text, caveat));
                    if let Err(error) = outcome {
                        outputs.misses.push(format!("{}: {error:#}", shown(&path)));
                    }
                    outputs.read.push(path);
                }
            }
            Err(error) => outputs.misses.push(format!("lib/{corner}: {error:#}")),
        }
    } else {
        outputs.misses.push(format!("lib/{corner} is missing, so none of its {} Liberty files was read", cells.len()));
    }

    // reports naming the corner
    match files_under(&root.join("reports")) {
        Ok(files) => {
            for path in files {
                let named = path.file_name().is_some_and(|name| name.to_string_lossy().contains(corner));
                let bytes = match std::fs::read(&path) {
                    Ok(bytes) => bytes,
                    Err(error) => {
                        outputs.misses.push(format!("{}: cannot be read ({error})", shown(&path)));
                        continue;
                    }
                };
                let mentioned = bytes.windows(corner.len()).any(|window| window == corner.as_bytes());
                if !named && !mentioned {
                    continue;
                }
                if let Err(error) = as_text(bytes).and_then(|text| held(&path, &text, caveat)) {
                    outputs.misses.push(format!("{}: {error:#}", shown(&path)));
                }
                outputs.read.push(path);
            }
        }
        Err(error) => outputs.misses.push(format!("reports: {error:#}")),
    }
    outputs
}

/// Every file below `folder`, sorted by path.
fn files_under(folder: &Path) -> Result<Vec<PathBuf>> {
    let mut files = Vec::new();
    let mut folders = vec![folder.to_path_buf()];
    while let Some(folder) = folders.pop() {
        let entries = std::fs::read_dir(&folder).map_err(|error| anyhow!("{} cannot be listed ({error})", folder.display()))?;
        for entry in entries {
            let path = entry?.path();
            if path.is_dir() {
                folders.push(path);
            } else {
                files.push(path);
            }
        }
    }
    files.sort();
    Ok(files)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::corner::caveat_at;
    use std::fs;

    const CORNER: &str = "ss_150C_1v08";
    const CELL: &str = "sg13g2_lgcp_1";

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/extrapolated").join(name)
    }

    fn text(name: &str) -> String {
        fs::read_to_string(case(name)).unwrap()
    }

    fn hot() -> String {
        caveat_at(150.0).unwrap()
    }

    fn cells() -> Vec<String> {
        vec![CELL.to_string()]
    }

    const WRITTEN: &str = "run/lib/ss_150C_1v08/sg13g2_lgcp_1.lib";
    const RUN: &str = "run/reports/run.txt";
    const CHARACTERISED: &str = "run/reports/characterise_run_ss_150C_1v08.txt";

    /// A copy of the files of the fresh run, to plant a case in.
    fn copy_of_run() -> tempfile::TempDir {
        let scratch = tempfile::tempdir().unwrap();
        for name in [WRITTEN, RUN, CHARACTERISED] {
            let target = scratch.path().join(name.strip_prefix("run/").unwrap());
            fs::create_dir_all(target.parent().unwrap()).unwrap();
            fs::copy(case(name), target).unwrap();
        }
        scratch
    }

    #[test]
    fn the_written_library_states_the_caveat() {
        file_states(&case(WRITTEN), &hot()).unwrap();
        file_states(&case("written/ss_150C_1v08/sg13g2_lgcp_1.lib"), &hot()).unwrap();
        liberty_states(&text(WRITTEN), &hot()).unwrap();
    }

    #[test]
    fn a_library_without_the_caveat_fails() {
        let error = format!("{:#}", file_states(&case("no_statement.lib"), &hot()).unwrap_err());
        assert!(error.contains("lacks the caveat"), "{error}");
        let error = format!("{:#}", liberty_states(&text(WRITTEN).replacen("  comment : ", "  date : ", 1), &hot()).unwrap_err());
        assert!(error.contains("has no comment"), "{error}");
    }

    #[test]
    fn the_caveat_outside_the_library_comment_fails() {
        let moved = text("cell_comment.lib");
        assert!(moved.contains(&hot()));
        let error = format!("{:#}", liberty_states(&moved, &hot()).unwrap_err());
        assert!(error.contains("lacks the caveat"), "{error}");

        // in a /* */ comment, or as a second library comment
        let written = text(WRITTEN);
        let bare = text("no_statement.lib");
        let block = bare.replacen("  delay_model", &format!("  /* {} */\n  delay_model", hot()), 1);
        assert!(liberty_states(&block, &hot()).is_err());
        let longer = written.replacen(&format!("{}\";", hot()), &format!("{} in part\";", hot()), 1);
        assert!(format!("{:#}", liberty_states(&longer, &hot()).unwrap_err()).contains("lacks the caveat"));
        let joined = written.replacen(&format!("; {}", hot()), &format!(", {}", hot()), 1);
        assert!(liberty_states(&joined, &hot()).is_err());
        let twice = written.replacen("  delay_model", "  comment : \"second\";\n  delay_model", 1);
        assert!(format!("{:#}", liberty_states(&twice, &hot()).unwrap_err()).contains("2 comments"));
    }

    #[test]
    fn a_garbled_library_fails() {
        for (name, reason) in [("no_library.lib", "text after the library group"), ("unterminated_comment.lib", "unclosed string"), ("truncated.lib", "is not closed")] {
            let error = format!("{:#}", file_states(&case(name), &hot()).unwrap_err());
            assert!(error.contains(reason), "{name}: {error}");
        }

        let written = text(WRITTEN);
        for garbled in [
            String::new(),
            written.replacen("library (", "cell (", 1),
            written.replacen("  delay_model", "  /* delay_model", 1),
            format!("{written}library (more) {{\n}}\n"),
            written.replacen("time_unit", "time_unit\u{b5}", 1),
        ] {
            assert!(liberty_states(&garbled, &hot()).is_err(), "{}", &garbled[..garbled.len().min(80)]);
        }
    }

    #[test]
    fn another_temperature_does_not_count() {
        let hotter = caveat_at(175.0).unwrap();
        assert!(liberty_states(&text(WRITTEN), &hotter).is_err());
        assert!(report_states(&text(RUN), &hotter).is_err());
    }

    #[test]
    fn a_report_needs_the_whole_line() {
        file_states(&case(RUN), &hot()).unwrap();
        file_states(&case(CHARACTERISED), &hot()).unwrap();
        let error = format!("{:#}", file_states(&case("run_no_statement.txt"), &hot()).unwrap_err());
        assert!(error.contains("no line `# models extrapolated above 125 C"), "{error}");

        let report = text(RUN);
        let line = format!("# {}\n", hot());
        for changed in [format!("#{}\n", hot()), format!("{}\n", hot()), format!("# {} extra\n", hot()), format!("note: {line}")] {
            assert!(report_states(&report.replace(&line, &changed), &hot()).is_err(), "{changed}");
        }
        assert!(report_states("", &hot()).is_err());
    }

    #[test]
    fn a_missing_file_fails() {
        assert!(file_states(&case("absent.lib"), &hot()).is_err());
        assert!(file_states(&case("absent.txt"), &hot()).is_err());
    }

    #[test]
    fn the_outputs_of_the_fresh_run_pass() {
        let outputs = corner_outputs(&case("run"), CORNER, &hot(), &cells());
        assert!(outputs.misses.is_empty(), "{:?}", outputs.misses);
        let read: Vec<PathBuf> = [WRITTEN, CHARACTERISED, RUN].iter().map(|name| case(name)).collect();
        assert_eq!(outputs.read, read);
    }

    #[test]
    fn a_planted_library_fails_the_folder() {
        for name in ["no_statement.lib", "cell_comment.lib", "no_library.lib", "unterminated_comment.lib", "truncated.lib"] {
            let scratch = copy_of_run();
            fs::copy(case(name), scratch.path().join(WRITTEN.strip_prefix("run/").unwrap())).unwrap();
            let outputs = corner_outputs(scratch.path(), CORNER, &hot(), &cells());
            assert_eq!(outputs.misses.len(), 1, "{name}: {:?}", outputs.misses);
            assert!(outputs.misses[0].starts_with("lib/ss_150C_1v08/sg13g2_lgcp_1.lib: "), "{name}: {:?}", outputs.misses);
        }
    }

    #[test]
    fn a_missing_folder_or_cell_fails() {
        let scratch = copy_of_run();
        let six: Vec<String> = ["sg13g2_lgcp_1", "sg13g2_slgcp_1", "sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1"].map(String::from).to_vec();
        let outputs = corner_outputs(scratch.path(), CORNER, &hot(), &six);
        assert_eq!(outputs.misses.len(), 5, "{:?}", outputs.misses);
        assert!(outputs.misses.contains(&"lib/ss_150C_1v08/sg13g2_dlhq_1.lib is missing".to_string()));

        fs::remove_dir_all(scratch.path().join("lib").join(CORNER)).unwrap();
        let outputs = corner_outputs(scratch.path(), CORNER, &hot(), &six);
        assert_eq!(outputs.misses, ["lib/ss_150C_1v08 is missing, so none of its 6 Liberty files was read"]);

        fs::remove_dir_all(scratch.path().join("reports")).unwrap();
        let outputs = corner_outputs(scratch.path(), CORNER, &hot(), &six);
        assert_eq!(outputs.misses.len(), 2, "{:?}", outputs.misses);
        assert!(outputs.misses[1].starts_with("reports: "), "{:?}", outputs.misses);
    }

    #[test]
    fn a_stray_file_in_the_liberty_folder_fails() {
        let scratch = copy_of_run();
        fs::write(scratch.path().join("lib").join(CORNER).join("notes.txt"), format!("# {}\n", hot())).unwrap();
        let outputs = corner_outputs(scratch.path(), CORNER, &hot(), &cells());
        assert_eq!(outputs.misses.len(), 1, "{:?}", outputs.misses);
        assert!(outputs.misses[0].starts_with("lib/ss_150C_1v08/notes.txt: "), "{:?}", outputs.misses);
    }

    #[test]
    fn a_report_naming_the_corner_needs_the_line() {
        let scratch = copy_of_run();
        let reports = scratch.path().join("reports");

        // named in its text only
        fs::copy(case("run_no_statement.txt"), reports.join("run.txt")).unwrap();
        // named in its file name only
        fs::write(reports.join("bench_ss_150C_1v08.txt"), "bench: 1 run\n").unwrap();
        // neither, so not read
        fs::write(reports.join("bench_ss_125C_1v08.txt"), "bench: 1 run\n").unwrap();
        // not text
        fs::write(reports.join("sta_corners.txt"), b"corner ss_150C_1v08 \xff\n").unwrap();

        let outputs = corner_outputs(scratch.path(), CORNER, &hot(), &cells());
        let failed: Vec<&str> = outputs.misses.iter().map(|miss| miss.split(':').next().unwrap()).collect();
        assert_eq!(failed, ["reports/bench_ss_150C_1v08.txt", "reports/run.txt", "reports/sta_corners.txt"], "{:?}", outputs.misses);
        assert!(outputs.misses[2].ends_with("is not UTF-8 text"), "{:?}", outputs.misses);
        assert!(!outputs.read.contains(&reports.join("bench_ss_125C_1v08.txt")));
    }
}
