use crate::checks::paths::{self, Arrivals, ENDPOINTS, PERIOD};
use crate::corner::caveat_at;
use anyhow::{anyhow, bail, Context, Result};
use clap::Subcommand;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

pub const SCRIPT: &str = "sta/corners.tcl";

/// The corners in the order that the script reports them, with their
/// temperatures in C as corners/NAME.toml gives them.
pub const CORNERS: [(&str, f64); 3] = [("ss_125C_1v08", 125.0), ("ss_m40C_1v08", -40.0), ("ss_150C_1v08", 150.0)];

pub const CELLS: [&str; 6] = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_lgcp_1", "sg13g2_sdfbbp_1", "sg13g2_slgcp_1"];

/// Largest difference in ns between a figure of the multi-corner session and
/// the same figure of a session of that corner's files alone.
pub const TOLERANCE_NS: f64 = 0.001;

#[derive(Subcommand, Debug)]
pub enum Sta {
    /// the path design of `check paths` at the three corners in one OpenSTA session, against a session of each corner alone
    Corners {
        /// folder that holds CORNER/CELL.lib
        #[arg(long, default_value = "lib")]
        lib: PathBuf,
        #[arg(long)]
        report: Option<PathBuf>,
    },
}

pub fn run(command: Sta, build: &Path) -> Result<()> {
    match command {
        Sta::Corners { lib, report } => {
            let text = make_report(&lib, &crate::report::command_line(), &build.join("sta_corners"))?;
            crate::report::publish(&text, report.as_deref())
        }
    }
}

/// Every file of CELLS at every corner under `lib`; a missing file is an
/// error that names them all.
pub fn libraries(lib: &Path) -> Result<Vec<PathBuf>> {
    let files: Vec<PathBuf> = CORNERS.iter().flat_map(|(corner, _)| CELLS.iter().map(move |cell| lib.join(corner).join(format!("{cell}.lib")))).collect();
    let missing: Vec<String> = files.iter().filter(|path| !path.is_file()).map(|path| path.display().to_string()).collect();
    if !missing.is_empty() {
        bail!("Liberty missing: {}", missing.join(", "));
    }
    Ok(files)
}

/// Runs the script from the project root on `lib` and returns what OpenSTA
/// printed, which is also kept in `log`.
pub fn run_script(lib: &Path, log: &Path) -> Result<String> {
    let script = Path::new(SCRIPT).canonicalize().with_context(|| format!("{SCRIPT} is missing"))?;
    let lib = lib.canonicalize().with_context(|| format!("lib folder {} is missing", lib.display()))?;
    paths::run_script(&script, &[("NEJIT_STA_LIB", lib.display().to_string())], log)
}

/// The worst setup path of a corner, in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Setup {
    pub startpoint: String,
    pub endpoint: String,
    pub arrival: f64,
    pub required: f64,
    pub slack: f64,
    pub met: bool,
}

#[derive(Clone, Debug)]
pub struct Section {
    pub corner: String,
    pub temperature: f64,
    pub caveat: Option<String>,
    pub setup: Setup,
    pub arrivals: Arrivals,
    /// late arrival at each of ENDPOINTS, ns after its launching edge
    pub late: Vec<f64>,
}

fn setup(text: &str, corner: &str) -> Result<Setup> {
    let mut startpoint = None;
    let mut endpoint = None;
    let mut named = None;
    let mut arrival = None;
    let mut required = None;
    let mut slack = None;
    let number = |line: &str| -> Result<f64> {
        let word = line.split_whitespace().next().unwrap_or("");
        word.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| anyhow!("garbled value in: {line}"))
    };
    for line in text.lines().map(str::trim) {
        if let Some(rest) = line.strip_prefix("Startpoint: ") {
            startpoint = Some(rest.to_string());
        } else if let Some(rest) = line.strip_prefix("Endpoint: ") {
            endpoint = Some(rest.to_string());
        } else if let Some(rest) = line.strip_prefix("Corner: ") {
            named = Some(rest.to_string());
        } else if line.ends_with(" data arrival time") && arrival.is_none() {
            arrival = Some(number(line)?);
        } else if line.ends_with(" data required time") && required.is_none() {
            required = Some(number(line)?);
        } else if line.ends_with(" slack (MET)") || line.ends_with(" slack (VIOLATED)") {
            if slack.is_some() {
                bail!("two worst setup paths");
            }
            slack = Some((number(line)?, line.ends_with("(MET)")));
        }
    }
    match named {
        Some(name) if name == corner => {}
        Some(name) => bail!("the setup path is of corner {name}"),
        None => bail!("the setup path names no corner"),
    }
    let (Some(startpoint), Some(endpoint), Some(arrival), Some(required), Some((slack, met))) = (startpoint, endpoint, arrival, required, slack) else {
        bail!("no complete setup path");
    };
    if ((required - arrival) - slack).abs() > 1e-4 {
        bail!("slack {slack} ns is not the required time {required} ns less the arrival {arrival} ns");
    }
    Ok(Setup { startpoint, endpoint, arrival, required, slack, met })
}

/// Reads the output of the script: every corner of CORNERS in order, each
/// with exactly the caveat of its temperature, its worst setup path and an
/// arrival at every endpoint of `check paths`. A line that warns or reports
/// an error fails.
pub fn parse(text: &str) -> Result<Vec<Section>> {
    for (index, line) in text.lines().enumerate() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("warning") {
            bail!("line {}: OpenSTA warns: {}", index + 1, line.trim());
        }
        if lower.contains("error") {
            bail!("line {}: OpenSTA reports an error: {}", index + 1, line.trim());
        }
    }
    let pins: BTreeSet<&str> = ENDPOINTS.iter().map(|endpoint| endpoint.pin).collect();
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty()).peekable();
    let mut sections = Vec::new();
    for (corner, temperature) in CORNERS {
        let context = || format!("corner {corner}");
        let (number, line) = lines.next().ok_or_else(|| anyhow!("the output ends before corner {corner}"))?;
        if line.trim() != format!("corner {corner}") {
            bail!("line {}: expected `corner {corner}`, found: {}", number + 1, line.trim());
        }

        // caveat
        let mut caveats = Vec::new();
        while let Some((_, line)) = lines.next_if(|(_, line)| line.starts_with("# ")) {
            caveats.push(line["# ".len()..].trim_end().to_string());
        }
        let caveat = match (caveat_at(temperature), &caveats[..]) {
            (None, []) => None,
            (Some(expected), [found]) if *found == expected => Some(expected),
            (Some(_), []) => bail!("corner {corner} lacks the caveat of a corner at {temperature} C"),
            (_, found) => bail!("corner {corner} at {temperature} C carries {found:?}, not its caveat"),
        };

        // worst setup path
        let (number, line) = lines.next().ok_or_else(|| anyhow!("the output ends in corner {corner}"))?;
        if line.trim() != format!("setup {corner}") {
            bail!("line {}: expected `setup {corner}`, found: {}", number + 1, line.trim());
        }
        let mut report = String::new();
        while let Some((_, line)) = lines.next_if(|(_, line)| line.trim() != format!("arrivals {corner}") && !line.starts_with("corner ")) {
            report += line;
            report.push('\n');
        }
        let setup = setup(&report, corner).with_context(context)?;

        // arrivals
        lines.next().filter(|(_, line)| line.trim() == format!("arrivals {corner}")).ok_or_else(|| anyhow!("corner {corner} has no arrivals"))?;
        let mut block = String::new();
        for (_, line) in lines.by_ref() {
            block += line;
            block.push('\n');
            if line.trim() == "end" {
                break;
            }
        }
        let arrivals = paths::parse_sta(&block).with_context(context)?;
        let reported: BTreeSet<&str> = arrivals.keys().map(String::as_str).collect();
        if reported != pins {
            let lacking: Vec<&str> = pins.difference(&reported).copied().collect();
            let extra: Vec<&str> = reported.difference(&pins).copied().collect();
            bail!("corner {corner} lacks arrivals at {lacking:?} and has others at {extra:?}");
        }
        let late = ENDPOINTS.iter().map(|endpoint| paths::sta_arrival(&arrivals, endpoint, PERIOD * 1e9)).collect::<Result<_>>().with_context(context)?;
        sections.push(Section { corner: corner.to_string(), temperature, caveat, setup, arrivals, late });
    }
    if let Some((number, line)) = lines.next() {
        bail!("line {}: output after the last corner: {}", number + 1, line.trim());
    }
    Ok(sections)
}

/// Every arrival figure at the endpoint pins, early and late, by pin, clock
/// edge and transition.
fn figures(arrivals: &Arrivals) -> BTreeMap<String, f64> {
    let mut figures = BTreeMap::new();
    for endpoint in &ENDPOINTS {
        for entry in arrivals.get(endpoint.pin).into_iter().flatten() {
            let clock = format!("{} {}", entry.clock, if entry.clock_rise { "^" } else { "v" });
            for (edge, pair) in [("rise", entry.rise), ("fall", entry.fall)] {
                let (early, late) = pair.unwrap_or((None, None));
                for (side, value) in [("early", early), ("late", late)] {
                    if let Some(value) = value {
                        figures.insert(format!("{} {edge} {side} from ({clock})", endpoint.pin), value);
                    }
                }
            }
        }
    }
    figures
}

/// The largest difference in ns between the arrival figures of two sessions
/// at the endpoint pins. A figure that only one session gives, or a
/// difference past TOLERANCE_NS, is an error.
pub fn agree(corner: &str, multi: &Arrivals, single: &Arrivals) -> Result<f64> {
    let (multi, single) = (figures(multi), figures(single));
    if let Some(name) = multi.keys().find(|name| !single.contains_key(*name)) {
        bail!("corner {corner}: the multi-corner session gives {name}, the corner's files alone do not");
    }
    if let Some(name) = single.keys().find(|name| !multi.contains_key(*name)) {
        bail!("corner {corner}: the corner's files alone give {name}, the multi-corner session does not");
    }
    let mut worst: Option<(f64, &str)> = None;
    for (name, value) in &multi {
        let difference = (value - single[name]).abs();
        if worst.is_none_or(|(known, _)| difference > known) {
            worst = Some((difference, name));
        }
    }
    let (difference, name) = worst.ok_or_else(|| anyhow!("corner {corner}: no arrival figures"))?;
    if difference > TOLERANCE_NS {
        bail!("corner {corner}: {name} is {difference:.5} ns from that of the corner's files alone, more than {TOLERANCE_NS} ns");
    }
    Ok(difference)
}

/// The arrivals of a session of the corner's files alone, as `nejit check
/// paths` runs OpenSTA.
pub fn single_corner(lib: &Path, corner: &str, scratch: &Path) -> Result<Arrivals> {
    let text = fs::read_to_string(paths::VERILOG).with_context(|| format!("path netlist {} is missing", paths::VERILOG))?;
    let design = paths::parse_verilog(&text)?;
    let (_, arrivals) = paths::opensta(&design, &lib.join(corner), &scratch.join(corner))?;
    Ok(arrivals)
}

fn version() -> Result<String> {
    let output = Command::new("sta").arg("-version").output().context("cannot start OpenSTA (sta)")?;
    let text = String::from_utf8_lossy(&output.stdout).trim().to_string();
    if !output.status.success() || text.is_empty() || text.contains(char::is_whitespace) {
        bail!("sta -version gives `{text}`");
    }
    Ok(text)
}

/// Runs the multi-corner session on `lib` and a session of each corner
/// alone, with their logs in `scratch`, and returns the report headed by
/// `command`.
pub fn make_report(lib: &Path, command: &str, scratch: &Path) -> Result<String> {
    let files = libraries(lib)?;
    fs::create_dir_all(scratch).with_context(|| format!("cannot create {}", scratch.display()))?;
    let log = scratch.join("corners.log");
    let text = run_script(lib, &log)?;
    let sections = parse(&text).with_context(|| format!("OpenSTA output in {}", log.display()))?;
    let mut agreement = Vec::new();
    for section in &sections {
        let single = single_corner(lib, &section.corner, scratch)?;
        agreement.push(agree(&section.corner, &section.arrivals, &single)?);
    }
    let mut digests = Vec::new();
    for path in &files {
        let bytes = fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
        let name = path.strip_prefix(lib).unwrap_or(path).display().to_string();
        digests.push((name, crate::pool::sha256(&bytes)));
    }
    Ok(report(command, &version()?, &digests, &sections, &agreement))
}

pub fn report(command: &str, version: &str, digests: &[(String, String)], sections: &[Section], agreement: &[f64]) -> String {
    let mut text = format!("# made by: {command}\n");
    let _ = writeln!(text, "# OpenSTA {version} ran {SCRIPT} on {} with {}, linked once, at {} corners", paths::VERILOG, paths::SPEF, sections.len());
    for (file, digest) in digests {
        let _ = writeln!(text, "# read {file} sha256 {digest}");
    }
    let _ = writeln!(text, "OpenSTA printed no warning and no error.");
    for (section, difference) in sections.iter().zip(agreement) {
        let _ = writeln!(text, "\ncorner {} ({} C)", section.corner, section.temperature);
        if let Some(caveat) = &section.caveat {
            let _ = writeln!(text, "# {caveat}");
        }
        let setup = &section.setup;
        let verdict = if setup.met { "MET" } else { "VIOLATED" };
        let _ = writeln!(text, "worst setup path from {} to {}", setup.startpoint, setup.endpoint);
        let _ = writeln!(text, "  arrival {:.5} ns, required {:.5} ns, slack {:.5} ns {verdict}", setup.arrival, setup.required, setup.slack);
        let _ = writeln!(text, "arrivals within {difference:.5} ns of a session of this corner's files alone (bound {TOLERANCE_NS} ns)");
    }

    // late arrivals by corner
    let _ = writeln!(text, "\nLate arrivals in ns after the clock edge that launches them, as `nejit check paths` takes them:");
    let mut header = format!("{:<10} {:<5}", "pin", "edge");
    for section in sections {
        let _ = write!(header, " {:>13}", section.corner);
    }
    let _ = writeln!(text, "{header}");
    for (index, endpoint) in ENDPOINTS.iter().enumerate() {
        let mut row = format!("{:<10} {:<5}", endpoint.pin, endpoint.edge());
        for section in sections {
            let _ = write!(row, " {:>13.5}", section.late[index]);
        }
        let _ = writeln!(text, "{row}");
    }
    let _ = writeln!(text, "sta corners: {} corners, {} endpoints each, no warning", sections.len(), ENDPOINTS.len());
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::corner::Corner;

    fn arrivals_block(shift: &dyn Fn(&str) -> f64) -> String {
        let pins: BTreeSet<&str> = ENDPOINTS.iter().map(|endpoint| endpoint.pin).collect();
        let mut text = String::new();
        for pin in pins {
            let moved = shift(pin);
            let _ = writeln!(text, "pin {pin}");
            let (r, f) = (0.5 + moved, 0.4 + moved);
            let _ = writeln!(text, "(clk ^) r {r:.5}:{r:.5} f {f:.5}:{f:.5}");
            let (r, f) = (2.9 + moved, 2.8 + moved);
            let _ = writeln!(text, "(clk v) r {r:.5}:{r:.5} f {f:.5}:{f:.5}");
        }
        text + "end\n"
    }

    fn shifted(shift: f64) -> Arrivals {
        paths::parse_sta(&arrivals_block(&|_| shift)).unwrap()
    }

    fn setup_block(corner: &str) -> String {
        format!(
            "Startpoint: EN (input port clocked by clk)\nEndpoint: icg3 (rising clock gating-check end-point clocked by clk)\nPath Group: clk\nPath Type: max\nCorner: {corner}\n\n   2.50064   data arrival time\n   4.82887   data required time\n   4.82887   data required time\n  -2.50064   data arrival time\n   2.32823   slack (MET)\n\n"
        )
    }

    fn output() -> String {
        let mut text = String::new();
        for (corner, temperature) in CORNERS {
            let _ = writeln!(text, "corner {corner}");
            if let Some(caveat) = caveat_at(temperature) {
                let _ = writeln!(text, "# {caveat}");
            }
            let _ = write!(text, "setup {corner}\n{}arrivals {corner}\n{}", setup_block(corner), arrivals_block(&|_| 0.0));
        }
        text
    }

    #[test]
    fn three_corners_in_order_with_the_caveat_above_125_c() {
        let sections = parse(&output()).unwrap();
        let names: Vec<&str> = sections.iter().map(|s| s.corner.as_str()).collect();
        assert_eq!(names, ["ss_125C_1v08", "ss_m40C_1v08", "ss_150C_1v08"]);
        assert_eq!(sections[0].caveat, None);
        assert_eq!(sections[1].caveat, None);
        assert_eq!(sections[2].caveat, caveat_at(150.0));
        assert_eq!(sections[0].setup.startpoint, "EN (input port clocked by clk)");
        assert!((sections[0].setup.slack - 2.32823).abs() < 1e-12 && sections[0].setup.met);
        assert_eq!(sections[0].late.len(), ENDPOINTS.len());
    }

    #[test]
    fn garbled_output_fails() {
        let text = output();
        let caveat = format!("# {}\n", caveat_at(150.0).unwrap());
        let cases = [
            ("warns", format!("Warning 1110: a.lib line 1, pg_pin.\n{text}")),
            ("error", format!("{text}Error: cannot read file x.lib.\n")),
            ("expected `corner ss_m40C_1v08`", text.replace("corner ss_m40C_1v08\n", "corner ss_m40C_1v8\n")),
            ("lacks the caveat", text.replace(&caveat, "")),
            ("not its caveat", text.replace(&caveat, &caveat.replace("150 C", "151 C"))),
            ("not its caveat", text.replace("corner ss_125C_1v08\n", &format!("corner ss_125C_1v08\n{caveat}"))),
            ("not its caveat", text.replace(&caveat, &format!("{caveat}{caveat}"))),
            ("the setup path is of corner", text.replacen("Corner: ss_125C_1v08", "Corner: ss_m40C_1v08", 1)),
            ("no complete setup path", text.replacen("   2.32823   slack (MET)\n", "", 1)),
            ("garbled value", text.replacen("   2.32823   slack (MET)", "   2.3x823   slack (MET)", 1)),
            ("is not the required time", text.replacen("   2.32823   slack (MET)", "   2.32923   slack (MET)", 1)),
            ("ends before corner ss_150C_1v08", text[..text.find("corner ss_150C_1v08").unwrap()].to_string()),
            ("lacks arrivals", text.replacen("pin ff6/SCD\n(clk ^) r 0.50000:0.50000 f 0.40000:0.40000\n(clk v) r 2.90000:2.90000 f 2.80000:2.80000\n", "", 1)),
            ("after the last corner", format!("{text}corner ss_150C_1v08\n")),
            ("unparsed line: corner ss_m40C_1v08", text.replacen("end\n", "", 1)),
        ];
        for (expected, garbled) in cases {
            let error = format!("{:#}", parse(&garbled).unwrap_err());
            assert!(error.contains(expected), "expected `{expected}` in: {error}");
        }

        // corners out of order
        let first = text.find("corner ss_m40C_1v08").unwrap();
        let last = text.find("corner ss_150C_1v08").unwrap();
        let swapped = format!("{}{}{}", &text[first..last], &text[..first], &text[last..]);
        assert!(format!("{:#}", parse(&swapped).unwrap_err()).contains("expected `corner ss_125C_1v08`"));
    }

    #[test]
    fn arrivals_agree_within_a_picosecond() {
        let base = shifted(0.0);
        assert_eq!(agree("c", &base, &base).unwrap(), 0.0);
        let inside = shifted(0.00099);
        assert!((agree("c", &inside, &base).unwrap() - 0.00099).abs() < 1e-9);
        assert!((agree("c", &base, &inside).unwrap() - 0.00099).abs() < 1e-9);
        for past in [0.00101, -0.00101] {
            let error = agree("c", &shifted(past), &base).unwrap_err().to_string();
            assert!(error.contains("more than 0.001 ns"), "{error}");
        }
    }

    #[test]
    fn the_worst_pin_is_named_whichever_comes_first() {
        let base = shifted(0.0);
        for (first, second) in [(0.0005, 0.0012), (0.0012, 0.0005)] {
            let worst = if first > second { "ff1/Q" } else { "lat1/Q" };
            let moved = paths::parse_sta(&arrivals_block(&|pin| match pin {
                "ff1/Q" => first,
                "lat1/Q" => second,
                _ => 0.0,
            }))
            .unwrap();
            let error = agree("c", &moved, &base).unwrap_err().to_string();
            assert!(error.contains(&format!("corner c: {worst} ")) && error.contains("is 0.00120 ns"), "{error}");
        }
    }

    #[test]
    fn a_figure_of_one_session_alone_fails() {
        let base = shifted(0.0);
        let mut lacking = base.clone();
        lacking.get_mut("lat1/Q").unwrap()[0].rise = None;
        let error = agree("c", &base, &lacking).unwrap_err().to_string();
        assert!(error.contains("lat1/Q rise early from (clk ^)") && error.contains("alone do not"), "{error}");
        let error = agree("c", &lacking, &base).unwrap_err().to_string();
        assert!(error.contains("lat1/Q rise early from (clk ^)") && error.contains("session does not"), "{error}");
    }

    #[test]
    fn corner_temperatures_are_those_of_the_corner_files() {
        for (name, temperature) in CORNERS {
            let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("corners").join(format!("{name}.toml"));
            let corner = Corner::parse(&fs::read_to_string(&path).unwrap(), 1.2).unwrap();
            assert_eq!((corner.name.as_str(), corner.temperature), (name, temperature));
        }
        assert!(caveat_at(125.0).is_none() && caveat_at(-40.0).is_none() && caveat_at(150.0).is_some());
    }

    #[test]
    fn the_report_carries_the_command_the_files_and_the_caveat() {
        let sections = parse(&output()).unwrap();
        let digests = vec![("ss_125C_1v08/sg13g2_lgcp_1.lib".to_string(), "0".repeat(64))];
        let text = report("nejit sta corners --lib lib", "3.1.0", &digests, &sections, &[0.0, 0.0, 0.0005]);
        assert!(text.starts_with("# made by: nejit sta corners --lib lib\n# OpenSTA 3.1.0 ran sta/corners.tcl"), "{text}");
        assert!(text.contains("\n# read ss_125C_1v08/sg13g2_lgcp_1.lib sha256 0000"), "{text}");
        let hot = text.split("corner ss_150C_1v08 (150 C)\n").nth(1).unwrap();
        assert!(hot.starts_with(&format!("# {}\n", caveat_at(150.0).unwrap())), "{text}");
        assert_eq!(text.matches("# models extrapolated").count(), 1, "{text}");
        assert!(text.contains("\ncorner ss_m40C_1v08 (-40 C)\nworst setup path"), "{text}");
        assert_eq!(text.lines().filter(|line| line.starts_with("ff6/Q ")).count(), 2, "{text}");
        assert!(text.ends_with("sta corners: 3 corners, 46 endpoints each, no warning\n"), "{text}");
    }
}
