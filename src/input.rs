use anyhow::{bail, Result};
use std::fs;
use std::io::ErrorKind;
use std::path::Path;

/// Reads a text input of the project, named `what` in errors. A leading
/// byte-order mark is dropped, because editors on other systems write one.
pub fn read_text(path: &Path, what: &str) -> Result<String> {
    let bytes = match fs::read(path) {
        Ok(bytes) => bytes,
        Err(_) if path.is_dir() => bail!("{what} {} is a folder, not a file", path.display()),
        Err(error) if error.kind() == ErrorKind::NotFound => bail!("{what} {} is missing", path.display()),
        Err(error) => bail!("{what} {} cannot be read: {error}", path.display()),
    };
    let text = match String::from_utf8(bytes) {
        Ok(text) => text,
        Err(error) => {
            let valid = error.utf8_error().valid_up_to();
            let line = error.as_bytes()[..valid].iter().filter(|byte| **byte == b'\n').count() + 1;
            bail!("{what} {} is not UTF-8 text (line {line} holds a byte that is not)", path.display());
        }
    };
    Ok(match text.strip_prefix('\u{feff}') {
        Some(rest) => rest.to_string(),
        None => text,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn each_cause_is_named() {
        let folder = tempfile::tempdir().unwrap();
        let error = |path: &Path| read_text(path, "cell list").unwrap_err().to_string();

        assert_eq!(error(folder.path()), format!("cell list {} is a folder, not a file", folder.path().display()));
        let missing = folder.path().join("none.list");
        assert_eq!(error(&missing), format!("cell list {} is missing", missing.display()));

        let garbled = folder.path().join("latin1.list");
        fs::write(&garbled, b"sg13g2_dfrbp_1\n# caf\xe9\n").unwrap();
        assert_eq!(error(&garbled), format!("cell list {} is not UTF-8 text (line 2 holds a byte that is not)", garbled.display()));
    }

    #[test]
    fn a_byte_order_mark_is_dropped() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("cells.list");
        fs::write(&path, "\u{feff}sg13g2_dfrbp_1\n").unwrap();
        assert_eq!(read_text(&path, "cell list").unwrap(), "sg13g2_dfrbp_1\n");
        fs::write(&path, "sg13g2_dfrbp_1\u{feff}\n").unwrap();
        assert_eq!(read_text(&path, "cell list").unwrap(), "sg13g2_dfrbp_1\u{feff}\n");
    }
}
