use anyhow::{bail, Context, Result};
use std::path::Path;

/// Row of a cell left out of its corner's Liberty.
pub fn cell_key(cell: &str, corner: &str) -> String {
    format!("stdcells:liberty:{cell}/{corner}/present")
}

/// The list with the row of `key` set to `reason`, in its place or at the
/// end, or without that row when there is no reason. Every other line and
/// the order stay as they are.
pub fn renew(text: &str, key: &str, reason: Option<&str>) -> Result<String> {
    if key.is_empty() || key.contains(char::is_whitespace) || key.starts_with('#') {
        bail!("{key:?} is no key of the pending list");
    }
    if let Some(reason) = reason {
        if reason.trim().is_empty() || reason.contains(['\n', '\r']) {
            bail!("the reason of {key} must be one line of text, not {reason:?}");
        }
    }
    let row = reason.map(|reason| format!("{key:<39} {reason}"));
    let mut out = String::new();
    let mut placed = false;
    for line in text.lines() {
        if line.split_whitespace().next() == Some(key) {
            if let (Some(row), false) = (&row, placed) {
                out.push_str(row);
                out.push('\n');
                placed = true;
            }
            continue;
        }
        out.push_str(line);
        out.push('\n');
    }
    if let (Some(row), false) = (&row, placed) {
        out.push_str(row);
        out.push('\n');
    }
    Ok(out)
}

/// Renews or removes one row of the list in `path`, which must exist.
pub fn update(path: &Path, key: &str, reason: Option<&str>) -> Result<()> {
    let text = std::fs::read_to_string(path).with_context(|| format!("pending list {} is missing", path.display()))?;
    let renewed = renew(&text, key, reason)?;
    if renewed == text {
        return Ok(());
    }
    let temporary = path.with_extension("renewing");
    std::fs::write(&temporary, &renewed).with_context(|| format!("cannot write {}", temporary.display()))?;
    std::fs::rename(&temporary, path).with_context(|| format!("cannot replace {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIST: &str = "# open items\nstdcells:liberty:*/present              a cell not yet characterised\nnejit:jitter:line                       not built yet\n";

    #[test]
    fn a_row_is_added_at_the_end_renewed_in_place_and_removed() {
        let key = cell_key("sg13g2_dfrbp_1", "ss_125C_1v08");
        let added = renew(LIST, &key, Some("left out: 1 centre past 5 % or 2 ps")).unwrap();
        assert_eq!(added, format!("{LIST}{key} left out: 1 centre past 5 % or 2 ps\n"));
        let moved = format!("{added}nejit:sdc:fragment                      not written yet\n");
        let renewed = renew(&moved, &key, Some("left out: 2 centres past 5 % or 2 ps")).unwrap();
        assert_eq!(renewed, moved.replace("1 centre", "2 centres"));
        assert_eq!(renew(&renewed, &key, None).unwrap(), format!("{LIST}nejit:sdc:fragment                      not written yet\n"));
        assert_eq!(renew(LIST, &key, None).unwrap(), LIST);
    }

    #[test]
    fn the_wildcard_row_and_longer_keys_stay() {
        let key = cell_key("sg13g2_lgcp_1", "ss_125C_1v08");
        let list = format!("{LIST}{key}_other                       kept\n");
        assert_eq!(renew(&list, &key, None).unwrap(), list);
        assert_eq!(renew(&list, &key, Some("left out: reason")).unwrap(), format!("{list}{key} left out: reason\n"));
    }

    #[test]
    fn short_keys_line_up_with_the_list() {
        let text = renew("", "nejit:x", Some("reason")).unwrap();
        assert_eq!(text.find("reason"), Some(40));
    }

    #[test]
    fn a_reason_of_several_lines_or_none_and_a_bad_key_are_refused() {
        let key = cell_key("sg13g2_dfrbp_1", "ss_125C_1v08");
        assert!(renew(LIST, &key, Some("two\nlines")).is_err());
        assert!(renew(LIST, &key, Some("  ")).is_err());
        assert!(renew(LIST, "a key", Some("reason")).is_err());
        assert!(renew(LIST, "", None).is_err());
        assert!(update(Path::new("no/such/pending"), &key, None).is_err());
    }
}
