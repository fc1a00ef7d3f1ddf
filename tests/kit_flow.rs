use nejit::liberty::{self, Group};
use nejit::sta::CELLS;
use std::collections::BTreeMap;
use std::ffi::OsString;
use std::fs;
use std::os::unix::fs::{symlink, PermissionsExt};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

const CORNER: &str = "ss_125C_1v08";
const KIT_LIBRARY: &str = "sg13g2_stdcell_slow_1p08V_125C";
const SCRIPT: &str = "synth/kit_flow.sh";
const REPORT: &str = "reports/kit_flow_ss_125C_1v08.txt";
const LIMIT: Duration = Duration::from_secs(180);

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The folder above the corner folders, NEJIT_LIB or lib/.
fn lib() -> PathBuf {
    std::env::var_os("NEJIT_LIB").filter(|v| !v.is_empty()).map(PathBuf::from).unwrap_or_else(|| root().join("lib"))
}

fn kit_liberty() -> PathBuf {
    let pdk = std::env::var_os("PDK_ROOT").filter(|v| !v.is_empty()).map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"));
    let file = pdk.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib").join(format!("{KIT_LIBRARY}.lib"));
    assert!(file.is_file(), "the kit's Liberty {} is missing", file.display());
    file
}

struct Run {
    success: bool,
    stderr: String,
    build: PathBuf,
    report: PathBuf,
    _scratch: tempfile::TempDir,
}

impl Run {
    fn passed(&self) -> String {
        assert!(self.success, "{SCRIPT} failed: {}", self.stderr);
        fs::read_to_string(&self.report).expect("the report")
    }

    fn failed(&self, reason: &str) {
        assert!(!self.success, "{SCRIPT} passed, where it should fail with {reason:?}");
        assert!(self.stderr.contains(reason), "{SCRIPT} failed for another reason than {reason:?}: {}", self.stderr);
        assert!(!self.report.exists(), "a failed run wrote its report");
    }

    fn log(&self, name: &str) -> String {
        fs::read_to_string(self.build.join(name)).unwrap_or_else(|e| panic!("{name}: {e}"))
    }
}

/// Runs the script on the written folder `lib` into a scratch folder, with
/// `envs` added and `path` in front of PATH (or in place of it).
fn run(lib: &Path, envs: &[(&str, OsString)], path: Option<(&Path, bool)>) -> Run {
    let scratch = tempfile::tempdir().unwrap();
    let build = scratch.path().join("build");
    let report = scratch.path().join("report.txt");
    let mut command = Command::new("/bin/bash");
    command
        .arg(root().join(SCRIPT))
        .arg("--lib")
        .arg(lib)
        .arg("--build")
        .arg(&build)
        .arg("--report")
        .arg(&report)
        .envs(envs.iter().map(|(name, value)| (*name, value)))
        .stdin(Stdio::null())
        .stdout(fs::File::create(scratch.path().join("stdout")).unwrap())
        .stderr(fs::File::create(scratch.path().join("stderr")).unwrap());
    if let Some((folder, alone)) = path {
        let value = if alone { folder.as_os_str().to_owned() } else { std::env::join_paths([folder.to_path_buf()].into_iter().chain(std::env::split_paths(&std::env::var_os("PATH").unwrap_or_default()))).unwrap() };
        command.env("PATH", value);
    }
    let mut child = command.spawn().expect("bash runs");
    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().unwrap() {
            break status;
        }
        if started.elapsed() > LIMIT {
            let _ = child.kill();
            let _ = child.wait();
            panic!("{SCRIPT} took longer than {} s", LIMIT.as_secs());
        }
        std::thread::sleep(Duration::from_millis(20));
    };
    let stderr = fs::read_to_string(scratch.path().join("stderr")).unwrap();
    Run { success: status.success(), stderr, build, report, _scratch: scratch }
}

/// A corner folder of links to the written files, less `left_out`, with
/// `edited` rewritten by a function of its text and `extra` linked in as well.
fn written_folder(left_out: &[&str], edited: Option<(&str, &dyn Fn(&str) -> String)>, extra: &[(&str, &Path)]) -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    let corner = folder.path().join(CORNER);
    fs::create_dir(&corner).unwrap();
    for cell in CELLS.iter().filter(|cell| !left_out.contains(cell)) {
        let source = lib().join(CORNER).join(format!("{cell}.lib"));
        let target = corner.join(format!("{cell}.lib"));
        match edited {
            Some((name, edit)) if name == *cell => fs::write(&target, edit(&fs::read_to_string(&source).unwrap())).unwrap(),
            _ => symlink(source.canonicalize().unwrap(), &target).unwrap(),
        }
    }
    for (name, source) in extra {
        symlink(source, corner.join(name)).unwrap();
    }
    folder
}

/// A folder holding `name` as an executable script.
fn tool(name: &str, text: &str) -> tempfile::TempDir {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join(name);
    fs::write(&path, text).unwrap();
    fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
    folder
}

fn which(name: &str) -> PathBuf {
    std::env::split_paths(&std::env::var_os("PATH").unwrap_or_default())
        .map(|folder| folder.join(name))
        .find(|path| path.is_file())
        .unwrap_or_else(|| panic!("{name} is not on PATH"))
}

// the report as read back

#[derive(Debug)]
struct Report {
    made_by: String,
    /// libraries given, then cell and instances
    mapping: Vec<(String, String, u64)>,
    /// label and libraries, then internal, switching (uW), leakage (nW) and total (uW)
    power: BTreeMap<(String, String), [f64; 4]>,
    /// pin, then written, its part without when, kit, its part without when (uW)
    terms: Vec<(String, [f64; 4])>,
    /// edge, then written at C1, C2, growth, kit at C1, C2, growth, CV2, kit growth less CV2 (fJ)
    energy: BTreeMap<String, [f64; 8]>,
}

fn columns(line: &str) -> Vec<&str> {
    line.split("  ").map(str::trim).filter(|part| !part.is_empty()).collect()
}

fn numbers<const N: usize>(parts: &[&str], line: &str) -> [f64; N] {
    assert!(parts.len() >= N, "{line:?} holds fewer than {N} figures");
    let figures: Vec<f64> = parts[parts.len() - N..].iter().map(|part| part.trim_end_matches('%').parse().unwrap_or_else(|_| panic!("{line:?}: {part:?} is not a number"))).collect();
    figures.try_into().unwrap()
}

fn read_report(text: &str) -> Report {
    let mut lines = text.lines();
    let made_by = lines.next().and_then(|line| line.strip_prefix("# made by: ")).expect("a made-by line").to_string();
    let mut report = Report { made_by, mapping: Vec::new(), power: BTreeMap::new(), terms: Vec::new(), energy: BTreeMap::new() };
    let mut section = "";
    for line in lines {
        if line.starts_with('#') || line.trim().is_empty() {
            continue;
        }
        if !line.starts_with("  ") {
            section = match line {
                "flip-flops chosen by dfflibmap" => "mapping",
                "power (uW, leakage nW)" => "power",
                _ if line.starts_with("internal power of ") => "terms",
                _ if line.starts_with("CLK to Q internal energy ") => "energy",
                _ => panic!("unknown section {line:?}"),
            };
            continue;
        }
        let parts = columns(line);
        match section {
            "mapping" if parts[0] != "libraries given" => {
                assert_eq!(parts.len(), 3, "{line:?}");
                report.mapping.push((parts[0].to_string(), parts[1].to_string(), parts[2].parse().unwrap()));
            }
            "power" if parts.len() == 6 => {
                report.power.insert((parts[0].to_string(), parts[1].to_string()), numbers(&parts, line));
            }
            "terms" if parts.len() == 5 && parts[0] != "pin" => report.terms.push((parts[0].to_string(), numbers(&parts, line))),
            "energy" if parts[0] == "rise" || parts[0] == "fall" => {
                let figures: [f64; 9] = numbers(&parts, line);
                report.energy.insert(parts[0].to_string(), figures[..8].try_into().unwrap());
            }
            _ => {}
        }
    }
    report
}

/// Sum of every term that OpenSTA printed for `instance` at debug level 2.
fn terms_of(log: &str, instance: &str) -> f64 {
    let mut inside = false;
    let mut pin = false;
    let mut sum = 0.0;
    for line in log.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"power:") {
            continue;
        }
        if words[1..].starts_with(&["find", "power"]) {
            inside = words.get(3) == Some(&instance);
            pin = false;
        } else if !inside {
        } else if words[1] == "internal" {
            pin = true;
        } else if words[1] == "switching" || words[1] == "leakage" {
            pin = false;
        } else if pin && !line.contains("act/ns") {
            let figures: Vec<f64> = words.iter().filter_map(|word| word.parse::<f64>().ok()).collect();
            sum += figures.last().unwrap_or_else(|| panic!("no figure in {line:?}"));
        }
    }
    assert!(sum > 0.0, "no terms of {instance}");
    sum
}

/// Internal, switching, leakage and total (W) of a line of a session's log.
fn session_line(log: &str, prefix: &str) -> Vec<f64> {
    let lines: Vec<&str> = log.lines().filter(|line| line.starts_with(prefix)).collect();
    assert_eq!(lines.len(), 1, "{prefix:?} in the session log");
    let words: Vec<&str> = lines[0].split_whitespace().collect();
    words[words.len() - 4..].iter().map(|word| word.parse().unwrap()).collect()
}

/// The rise_power or fall_power table of Q from CLK without when, at the
/// smallest slew: energy at the smallest and the largest load, and the loads.
fn clock_to_q(library: &Group, edge: &str) -> (f64, f64, f64, f64, f64) {
    let cell = library.children("cell").find(|cell| cell.args.first().map(String::as_str) == Some("sg13g2_dfrbp_1")).expect("sg13g2_dfrbp_1");
    let pin = cell.children("pin").find(|pin| pin.args.first().map(String::as_str) == Some("Q")).expect("pin Q");
    let arcs: Vec<&Group> = pin.children("internal_power").filter(|arc| arc.attribute("related_pin") == Some("CLK") && arc.attribute("when").is_none()).collect();
    assert_eq!(arcs.len(), 1, "internal_power of Q from CLK without when");
    let table = arcs[0].children(&format!("{edge}_power")).next().expect("a power table").table().expect("a table");
    let last = table.index_2.len() - 1;
    (table.index_1[0], table.index_2[0], table.index_2[last], table.values[0][0], table.values[0][last])
}

fn near(reported: f64, exact: f64, digits: i32, what: &str) {
    assert!((reported - exact).abs() <= 0.5 * 10f64.powi(-digits) + 1e-9, "{what}: reported {reported}, {exact} from the source");
}

#[test]
fn gcd_on_the_written_flip_flops_and_the_kit_logic() {
    let run = run(&lib(), &[], None);
    let text = run.passed();
    let report = read_report(&text);

    // no warning or error on the six cells
    for name in ["yosys.log", "sta_written.log", "sta_kit.log"] {
        for line in run.log(name).lines() {
            let lower = line.to_ascii_lowercase();
            if lower.contains("warning") || lower.contains("error") {
                assert!(!CELLS.iter().any(|cell| line.contains(cell)), "{name}: {line}");
            }
        }
    }

    // flip-flops of the netlist against the kit's sequential cells
    let kit = liberty::read_file(&kit_liberty()).expect("the kit's Liberty");
    let sequential: Vec<&str> = kit
        .children("cell")
        .filter(|cell| ["ff", "latch", "statetable"].iter().any(|kind| cell.children(kind).next().is_some()))
        .filter_map(|cell| cell.args.first().map(String::as_str))
        .collect();
    let mut instances: BTreeMap<String, u64> = BTreeMap::new();
    for line in run.log("gcd.v").lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() == 3 && words[2] == "(" && words[0].starts_with("sg13g2_") {
            *instances.entry(words[0].to_string()).or_default() += 1;
        }
    }
    let flops: BTreeMap<&String, &u64> = instances.iter().filter(|(cell, _)| sequential.contains(&cell.as_str())).collect();
    assert!(!flops.is_empty(), "the netlist holds no flip-flop");
    for (cell, count) in &flops {
        assert!(CELLS.contains(&cell.as_str()), "the netlist holds {count} of {cell}, which is not a written cell");
    }
    let written: Vec<_> = report.mapping.iter().filter(|(given, _, _)| given == "written files").collect();
    assert_eq!(written.len(), flops.len(), "{:?}", report.mapping);
    for (_, cell, count) in &written {
        assert_eq!(flops.get(cell).copied(), Some(count), "{cell} in the report and the netlist");
    }
    let flop_count: u64 = flops.values().copied().sum();
    let one_file: Vec<_> = report.mapping.iter().filter(|(given, _, _)| given == "written sg13g2_dfrbp_1.lib alone").collect();
    assert!(!one_file.is_empty(), "no mapping onto sg13g2_dfrbp_1.lib alone");
    assert_eq!(one_file.iter().map(|(_, _, count)| count).sum::<u64>(), flop_count);
    for (_, cell, _) in one_file {
        assert!(CELLS.contains(&cell.as_str()), "sg13g2_dfrbp_1.lib alone: {cell}");
    }
    for given in ["kit's file, then written files", "written files, then kit's file"] {
        let picked: Vec<_> = report.mapping.iter().filter(|(libraries, _, _)| libraries == given).collect();
        assert!(!picked.is_empty(), "no mapping with {given}");
        assert_eq!(picked.iter().map(|(_, _, count)| count).sum::<u64>(), flop_count, "{given}");
        for (_, cell, _) in picked {
            assert!(sequential.contains(&cell.as_str()), "{given}: {cell} is not a sequential cell of the kit");
        }
    }

    // power as the sessions printed it
    let sessions = [("kit copy and written", run.log("sta_written.log")), ("kit alone", run.log("sta_kit.log"))];
    let example = report.power.keys().find_map(|(label, _)| label.strip_prefix("flip-flop ")).expect("an example flip-flop").to_string();
    for (libraries, log) in &sessions {
        let rows = [("gcd".to_string(), "design "), (format!("{flop_count} flip-flops"), "flip-flops "), (format!("flip-flop {example}"), "instance ")];
        for (label, prefix) in rows {
            let prefix = if prefix == "instance " { format!("instance {example} ") } else { prefix.to_string() };
            let exact = session_line(log, &prefix);
            let reported = report.power.get(&(label.clone(), libraries.to_string())).unwrap_or_else(|| panic!("no row {label}, {libraries}"));
            for (index, scale) in [1e6, 1e6, 1e9, 1e6].into_iter().enumerate() {
                near(reported[index], exact[index] * scale, 3, &format!("{label}, {libraries}, figure {index}"));
            }
        }
        let instances: Vec<Vec<f64>> = log.lines().filter(|line| line.starts_with("instance ")).map(|line| session_line(log, &format!("{} ", line.split_whitespace().take(2).collect::<Vec<_>>().join(" ")))).collect();
        assert_eq!(instances.len() as u64, flop_count, "{libraries}: instances");
        let sum = session_line(log, "flip-flops ");
        for index in 0..4 {
            let added: f64 = instances.iter().map(|figures| figures[index]).sum();
            assert!((added - sum[index]).abs() <= 1e-6 * sum[index].abs() + 1e-15, "{libraries}: the flip-flops' sum {index}");
        }
    }
    let flops_row = |libraries: &str| report.power[&(format!("{flop_count} flip-flops"), libraries.to_string())];
    let example_row = |libraries: &str| report.power[&(format!("flip-flop {example}"), libraries.to_string())];
    assert_eq!(flops_row("kit copy and written")[1], flops_row("kit alone")[1], "the flip-flops' switching power");
    assert_eq!(example_row("kit copy and written")[1], example_row("kit alone")[1], "the example's switching power");
    assert!(flops_row("kit copy and written")[0] < flops_row("kit alone")[0], "the flip-flops' internal power");
    assert!(example_row("kit copy and written")[0] < example_row("kit alone")[0], "the example's internal power");

    // OpenSTA's terms of the example
    let (sum_row, pins): (Vec<_>, Vec<_>) = report.terms.iter().partition(|(pin, _)| pin == "sum");
    assert_eq!(sum_row.len(), 1);
    for (index, (_, log)) in sessions.iter().enumerate() {
        let column = 2 * index;
        near(sum_row[0].1[column], terms_of(log, &example) * 1e6, 3, "the sum of the terms");
        let added: f64 = pins.iter().map(|(_, figures)| figures[column]).sum();
        assert!((added - sum_row[0].1[column]).abs() < 0.003, "the pins' terms add up to {added}");
        let internal = example_row(sessions[index].0)[0];
        assert!((sum_row[0].1[column] / internal - 1.0).abs() < 0.01, "the terms {} against the internal power {internal}", sum_row[0].1[column]);
    }

    // the energy tables, read again here
    let own = liberty::read_file(&lib().join(CORNER).join("sg13g2_dfrbp_1.lib")).expect("the written sg13g2_dfrbp_1");
    for edge in ["rise", "fall"] {
        let figures = report.energy[edge];
        let (slew, low, high, own_low, own_high) = clock_to_q(&own, edge);
        let (kit_slew, kit_low, kit_high, kit_at_low, kit_at_high) = clock_to_q(&kit, edge);
        assert_eq!((slew, low, high), (kit_slew, kit_low, kit_high), "{edge}: the two tables' corners");
        let supply: f64 = kit.attribute("nom_voltage").expect("nom_voltage").parse().unwrap();
        assert_eq!(Some(supply.to_string().as_str()), own.attribute("nom_voltage"), "the two files' supply");
        let half = 0.5 * (high - low) * supply * supply * 1000.0;
        let exact = [own_low * 1e3, own_high * 1e3, (own_high - own_low) * 1e3, kit_at_low * 1e3, kit_at_high * 1e3, (kit_at_high - kit_at_low) * 1e3, half, (kit_at_high - kit_at_low) * 1e3 - half];
        for (index, value) in exact.into_iter().enumerate() {
            near(figures[index], value, 3, &format!("{edge} energy figure {index}"));
        }
    }

    // the committed report is this run's, made on the committed files
    if lib().canonicalize().unwrap() == root().join("lib").canonicalize().unwrap() {
        let committed = fs::read_to_string(root().join(REPORT)).expect("the committed report");
        assert_eq!(read_report(&committed).made_by, SCRIPT);
        let body = |text: &str| text.lines().skip(1).map(str::to_string).collect::<Vec<_>>();
        assert_eq!(body(&committed), body(&text), "{REPORT} is not the report of a run on the committed files");
        for marker in ["/work", "/tmp", "/opt", "/root", "/home"] {
            assert!(!committed.contains(marker), "{REPORT} holds a path of the machine ({marker})");
        }
    }
}

#[test]
fn the_kit_file_among_the_written_files_gives_a_kit_flip_flop() {
    let kit = kit_liberty();
    let folder = written_folder(&[], None, &[("kit.lib", &kit)]);
    run(folder.path(), &[], None).failed("flip-flops onto sg13g2_dfrbpq_1, which is not one of the six written cells");
}

#[test]
fn a_garbled_written_file_fails() {
    let cut = |text: &str| text[..text.len() / 2].to_string();
    let folder = written_folder(&[], Some(("sg13g2_dfrbp_1", &cut)), &[]);
    run(folder.path(), &[], None).failed("yosys failed: ERROR: ");
}

#[test]
fn a_missing_written_file_fails() {
    let folder = written_folder(&["sg13g2_dlhq_1"], None, &[]);
    run(folder.path(), &[], None).failed("sg13g2_dlhq_1.lib is missing");
}

#[test]
fn a_written_cell_that_opensta_warns_on_fails() {
    let unknown = |text: &str| {
        let from = "        related_pin : \"CLK\";";
        assert!(text.contains(from));
        text.replacen(from, "        related_pin : \"CLKX\";", 1)
    };
    let folder = written_folder(&[], Some(("sg13g2_dfrbp_1", &unknown)), &[]);
    run(folder.path(), &[], None).failed("OpenSTA with the written libraries: Warning 1294: ");
}

#[test]
fn a_written_flip_flop_that_dfflibmap_passes_over_fails() {
    // yosys says nothing of a next_state on an unknown pin, maps onto sg13g2_dfrbp_2
    // when given the six files, and finds no flip-flop in sg13g2_dfrbp_1.lib alone
    let unknown = |text: &str| {
        let from = "next_state : \"D\";";
        assert_eq!(text.matches(from).count(), 1);
        text.replace(from, "next_state : \"DX\";")
    };
    let folder = written_folder(&[], Some(("sg13g2_dfrbp_1", &unknown)), &[]);
    run(folder.path(), &[], None).failed("cannot be legalized: D flip-flops are not supported");
}

#[test]
fn a_yosys_warning_on_a_written_cell_fails() {
    let yosys = which("yosys");
    let wrapper = tool(
        "yosys",
        &format!(
            "#!/bin/bash\n{} \"$@\"\nstatus=$?\nwhile [ $# -gt 0 ]; do\n  [ \"$1\" = -l ] && echo 'Warning: planted on sg13g2_dfrbp_1' >>\"$2\"\n  shift\ndone\nexit $status\n",
            yosys.display()
        ),
    );
    run(&lib(), &[], Some((wrapper.path(), false))).failed("yosys: Warning: planted on sg13g2_dfrbp_1");
}

#[test]
fn a_missing_or_garbled_kit_fails() {
    let empty = tempfile::tempdir().unwrap();
    run(&lib(), &[("PDK_ROOT", empty.path().into())], None).failed("the kit's Liberty ");

    let pdk = tempfile::tempdir().unwrap();
    let folder = pdk.path().join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib");
    fs::create_dir_all(&folder).unwrap();
    let text = fs::read_to_string(kit_liberty()).unwrap();
    fs::write(folder.join(format!("{KIT_LIBRARY}.lib")), &text[..text.len() / 2]).unwrap();
    run(&lib(), &[("PDK_ROOT", pdk.path().into())], None).failed("yosys failed: ERROR: ");
}

#[test]
fn a_missing_design_or_tool_fails() {
    let empty = tempfile::tempdir().unwrap();
    run(&lib(), &[("FLOW_HOME", empty.path().into())], None).failed("gcd's source ");

    // every tool that the script calls, but one
    for missing in ["yosys", "sta"] {
        let folder = tempfile::tempdir().unwrap();
        for name in ["bash", "dirname", "realpath", "mkdir", "rm", "grep", "awk", "wc", "sort", "tail", "head", "mv", "cat", "yosys", "sta"] {
            if name != missing {
                symlink(which(name), folder.path().join(name)).unwrap();
            }
        }
        run(&lib(), &[], Some((folder.path(), true))).failed(&format!("{missing} is not on PATH"));
    }
}

/// A run whose written session gains one term of `share` of the example's
/// internal power, beside the terms that OpenSTA printed.
fn with_planted_term(share: f64) -> Run {
    let reference = run(&lib(), &[], None);
    let report = read_report(&reference.passed());
    let example = report.power.keys().find_map(|(label, _)| label.strip_prefix("flip-flop ")).unwrap().to_string();
    let log = reference.log("sta_written.log");
    let internal = session_line(&log, &format!("instance {example} "))[0];
    let extra = internal * (1.0 + share) - terms_of(&log, &example);
    let sta = which("sta");
    let wrapper = tool(
        "sta",
        &format!(
            "#!/bin/bash\n[ \"$1\" = -version ] && exec {sta} \"$@\"\n{sta} \"$@\" | awk -v session=\"$NEJIT_LIBRARIES\" '{{ print }} session == \"written\" && $2 == \"internal\" && $4 == \"{example}/Q_N\" {{ getline; print; print \"power: CLK -> Q_N   0.064 0.500 0.909  1.00e-14  {extra:.2e} no pg_pin\" }}'\nexit ${{PIPESTATUS[0]}}\n",
            sta = sta.display()
        ),
    );
    run(&lib(), &[], Some((wrapper.path(), false)))
}

#[test]
fn terms_just_past_one_percent_of_the_internal_power_fail() {
    with_planted_term(0.0105).failed("do not add up to its internal power");
    with_planted_term(-0.0105).failed("do not add up to its internal power");
    with_planted_term(0.0095).passed();
}
