use std::collections::BTreeMap;
use std::fmt;

use nom::branch::alt;
use nom::bytes::complete::{tag, tag_no_case, take_while};
use nom::character::complete::{alpha1, anychar, char, digit0, digit1, one_of, space0, space1};
use nom::combinator::{all_consuming, map, opt, recognize, rest, value, verify};
use nom::sequence::{delimited, pair, preceded, terminated, tuple};
use nom::IResult;

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Log {
    pub values: Vec<(String, f64)>,
}

impl Log {
    pub fn get(&self, name: &str) -> Option<f64> {
        self.values
            .iter()
            .rev()
            .find(|(key, _)| key == name)
            .map(|(_, value)| *value)
    }

    pub fn all(&self, name: &str) -> Vec<f64> {
        self.values
            .iter()
            .filter(|(key, _)| key == name)
            .map(|(_, value)| *value)
            .collect()
    }

    pub fn has(&self, name: &str) -> bool {
        self.values.iter().any(|(key, _)| key == name)
    }
}

// line 0 stands for the log as a whole, such as an empty or unfinished log
#[derive(Debug, Clone, PartialEq)]
pub struct ParseError {
    pub line: usize,
    pub text: String,
    pub reason: String,
}

impl fmt::Display for ParseError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.line == 0 {
            write!(formatter, "ngspice log: {}", self.reason)
        } else {
            write!(
                formatter,
                "ngspice log line {}: {}: `{}`",
                self.line,
                self.reason,
                self.text.trim()
            )
        }
    }
}

impl std::error::Error for ParseError {}

enum Verdict<'a> {
    Value(&'a str, f64),
    Benign,
    EndOfRun,
    Report(&'a str, Report),
    Fault(String),
    Unknown,
}

#[derive(PartialEq)]
enum Report {
    IntervalMiss,
    MeasureFailed,
}

enum Tail<'a> {
    Span(&'a str, &'a str),
    Window(&'a str, &'a str),
    At(&'a str),
}

// grammar
fn name(input: &str) -> IResult<&str, &str> {
    recognize(pair(
        verify(anychar, |first: &char| first.is_ascii_alphabetic()),
        take_while(|c: char| c.is_ascii_alphanumeric() || matches!(c, '_' | '.' | '[' | ']')),
    ))(input)
}

fn number(input: &str) -> IResult<&str, &str> {
    recognize(tuple((
        opt(one_of("+-")),
        alt((
            recognize(pair(digit1, opt(pair(char('.'), digit0)))),
            recognize(pair(char('.'), digit1)),
        )),
        opt(tuple((one_of("eE"), opt(one_of("+-")), digit1))),
    )))(input)
}

// ngspice prints nan and inf through printf, so they are read here and refused later
fn number_or_exception(input: &str) -> IResult<&str, &str> {
    alt((
        number,
        recognize(pair(
            opt(one_of("+-")),
            alt((tag_no_case("nan"), tag_no_case("inf"))),
        )),
    ))(input)
}

fn field<'a>(key: &'static str) -> impl FnMut(&'a str) -> IResult<&'a str, &'a str> {
    preceded(tuple((space1, tag(key), space0)), number_or_exception)
}

fn tail(input: &str) -> IResult<&str, Tail<'_>> {
    alt((
        map(pair(field("targ="), field("trig=")), |(targ, trig)| {
            Tail::Span(targ, trig)
        }),
        map(pair(field("from="), field("to=")), |(from, to)| {
            Tail::Window(from, to)
        }),
        map(field("at="), Tail::At),
    ))(input)
}

// measure names of 20 characters or more leave no space before the equals sign
fn assignment(input: &str) -> IResult<&str, (&str, &str, Option<Tail<'_>>)> {
    all_consuming(tuple((
        terminated(name, pair(space0, char('='))),
        preceded(space1, number_or_exception),
        opt(tail),
    )))(input)
}

fn loose_assignment(input: &str) -> IResult<&str, &str> {
    preceded(tuple((name, space0, char('='))), rest)(input)
}

fn not_blank(input: &str) -> IResult<&str, &str> {
    verify(rest, |text: &str| !text.trim().is_empty())(input)
}

fn allowed(input: &str) -> IResult<&str, ()> {
    all_consuming(value(
        (),
        alt((
            tag("Note: No compatibility mode selected!"),
            recognize(pair(tag("Circuit: "), not_blank)),
            recognize(pair(tag("Reset re-loads circuit "), not_blank)),
            recognize(tuple((
                tag("Doing analysis at TEMP = "),
                number,
                tag(" and TNOM = "),
                number,
            ))),
            recognize(tuple((
                tag("Using "),
                alt((tag("SPARSE 1.3"), tag("KLU"))),
                tag(" as Direct Linear Solver"),
            ))),
            recognize(pair(tag("No. of Data Rows : "), digit1)),
            // an operating point reached by gmin stepping; its failure is a warning, which fails
            tag("Note: Starting dynamic gmin stepping"),
            tag("Note: Dynamic gmin stepping completed"),
        )),
    ))(input)
}

fn end_of_run(input: &str) -> IResult<&str, &str> {
    all_consuming(tag("Note: Simulation executed from .control section"))(input)
}

fn interval_miss(input: &str) -> IResult<&str, &str> {
    all_consuming(delimited(
        pair(tag("Error: measure"), space1),
        name,
        tuple((
            space1,
            alpha1,
            char('('),
            alpha1,
            char(')'),
            space1,
            char(':'),
            space1,
            tag("out of interval"),
        )),
    ))(input)
}

fn measure_failed(input: &str) -> IResult<&str, &str> {
    delimited(
        tuple((space0, tag("meas"), space1, alpha1, space1)),
        name,
        verify(rest, |command: &str| {
            command.starts_with(' ') && command.ends_with(" failed!")
        }),
    )(input)
}

// classification
fn finite(token: &str) -> Result<f64, String> {
    match token.parse::<f64>() {
        Ok(number) if number.is_finite() => Ok(number),
        _ => Err(format!("`{token}` is not a finite number")),
    }
}

fn checked_value(value: &str, tail: Option<Tail<'_>>) -> Result<f64, String> {
    let number = finite(value)?;
    match tail {
        None => {}
        Some(Tail::Span(targ, trig)) => {
            finite(targ)?;
            finite(trig)?;
        }
        Some(Tail::At(at)) => {
            finite(at)?;
        }
        Some(Tail::Window(from, to)) => {
            let start = finite(from)?;
            let end = finite(to)?;
            if start > end {
                return Err(format!("empty measure window from {from} to {to}"));
            }
        }
    }
    Ok(number)
}

fn fault(line: &str) -> Option<String> {
    let lower = line.trim().to_ascii_lowercase();
    let reason = if lower.contains("timestep too small") {
        "timestep too small"
    } else if lower.contains("simulation(s) aborted") {
        "simulation aborted"
    } else if lower.contains("gmin stepping failed") {
        "gmin stepping failed"
    } else if lower.contains("source stepping failed") {
        "source stepping failed"
    } else if lower.starts_with("warning from checkvalid") {
        "vector not available"
    } else if lower.contains("unknown parameter") {
        "unknown parameter"
    } else if lower.contains("undefined parameter") {
        "undefined parameter"
    } else if lower.contains("could not find include file") {
        "include file not found"
    } else if lower.starts_with("error: measure") {
        "measure failed"
    } else if lower.starts_with("warning") {
        "ngspice warning"
    } else if lower.starts_with("error") || lower.contains("error:") {
        "ngspice error"
    } else if lower.contains("failed") {
        "ngspice failure"
    } else {
        return None;
    };
    Some(reason.to_string())
}

fn classify(line: &str) -> Verdict<'_> {
    if line.trim().is_empty() {
        return Verdict::Benign;
    }

    if let Ok((_, (name, value, tail))) = assignment(line) {
        return match checked_value(value, tail) {
            Ok(number) => Verdict::Value(name, number),
            Err(reason) => Verdict::Fault(reason),
        };
    }

    if allowed(line).is_ok() {
        return Verdict::Benign;
    }
    if end_of_run(line).is_ok() {
        return Verdict::EndOfRun;
    }
    if let Ok((_, name)) = interval_miss(line) {
        return Verdict::Report(name, Report::IntervalMiss);
    }
    if let Ok((_, name)) = measure_failed(line) {
        return Verdict::Report(name, Report::MeasureFailed);
    }

    if let Some(reason) = fault(line) {
        return Verdict::Fault(reason);
    }
    if let Ok((_, value)) = loose_assignment(line) {
        return Verdict::Fault(format!("value `{}` is not a plain number", value.trim()));
    }
    Verdict::Unknown
}

pub fn parse_log(text: &str, may_fail: &[String]) -> Result<Log, ParseError> {
    let whole = |reason: &str| ParseError {
        line: 0,
        text: String::new(),
        reason: reason.to_string(),
    };
    if text.trim().is_empty() {
        return Err(whole("empty log"));
    }

    let excused: Vec<String> = may_fail
        .iter()
        .map(|name| name.to_ascii_lowercase())
        .collect();
    let mut log = Log::default();
    let mut first_fault: Option<ParseError> = None;
    let mut first_unknown: Option<ParseError> = None;
    let mut finished = false;
    let mut reports: BTreeMap<String, (Vec<usize>, Vec<usize>)> = BTreeMap::new();

    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim_end();
        let error = |reason: String| ParseError {
            line: number,
            text: line.to_string(),
            reason,
        };

        match classify(line) {
            Verdict::Value(name, value) => log.values.push((name.to_string(), value)),
            Verdict::Benign => {}
            Verdict::EndOfRun => finished = true,
            Verdict::Report(name, report) if excused.contains(&name.to_ascii_lowercase()) => {
                let entry = reports.entry(name.to_ascii_lowercase()).or_default();
                if report == Report::IntervalMiss {
                    entry.0.push(number);
                } else {
                    entry.1.push(number);
                }
            }
            Verdict::Report(name, _) => {
                if first_fault.is_none() {
                    first_fault = Some(error(format!("measure {name} failed")));
                }
            }
            Verdict::Fault(reason) => {
                if first_fault.is_none() {
                    first_fault = Some(error(reason));
                }
            }
            Verdict::Unknown => {
                if first_unknown.is_none() {
                    first_unknown = Some(error("unrecognised line".to_string()));
                }
            }
        }
    }

    if let Some(error) = first_fault.or(first_unknown) {
        return Err(error);
    }

    // stdout and stderr interleave out of order, so the two reports of an excused
    // measure are matched by count rather than by position
    let lines: Vec<&str> = text.lines().collect();
    let unpaired = reports
        .iter()
        .filter_map(|(name, (misses, failures))| {
            let shorter = misses.len().min(failures.len());
            misses
                .get(shorter)
                .or_else(|| failures.get(shorter))
                .map(|&number| (number, name))
        })
        .min();
    if let Some((number, name)) = unpaired {
        return Err(ParseError {
            line: number,
            text: lines[number - 1].trim_end().to_string(),
            reason: format!("failure of measure {name} is reported only once"),
        });
    }

    if !finished {
        return Err(whole("log ends without the end-of-run note"));
    }
    if log.values.is_empty() {
        return Err(whole("log holds no values"));
    }
    Ok(log)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CLEAN: &str = include_str!("../tests/cases/parse/clean.log");
    const MAY_FAIL: &str = include_str!("../tests/cases/parse/may_fail.log");
    const CHECKVALID: &str = include_str!("../tests/cases/parse/checkvalid.log");
    const DERIV: &str = include_str!("../tests/cases/parse/deriv.log");
    const BAD_VALUES: &str = include_str!("../tests/cases/parse/bad_values.log");
    const TIMESTEP: &str = include_str!("../tests/cases/parse/timestep.log");
    const STEPPING: &str = include_str!("../tests/cases/parse/stepping.log");
    const PWL: &str = include_str!("../tests/cases/parse/pwl.log");
    const UNKNOWN_PARAM: &str = include_str!("../tests/cases/parse/unknown_param.log");
    const MISSING_INCLUDE: &str = include_str!("../tests/cases/parse/missing_include.log");
    const QUIT: &str = include_str!("../tests/cases/parse/quit.log");

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn line_of(text: &str, needle: &str) -> (usize, String) {
        let (index, line) = text
            .lines()
            .enumerate()
            .find(|(_, line)| line.contains(needle))
            .expect("fixture holds the line");
        (index + 1, line.to_string())
    }

    fn fails_at(text: &str, may_fail: &[&str], needle: &str, reason: &str) {
        let error = parse_log(text, &names(may_fail)).expect_err("log must fail");
        assert_eq!(error.line, line_of(text, needle).0, "{error}");
        assert!(error.reason.contains(reason), "{error}");
    }

    fn line_reason(text: &str, needle: &str) -> String {
        let line = line_of(text, needle).1;
        parse_log(&line, &[]).expect_err("line must fail").reason
    }

    #[test]
    fn clean_log_gives_values_in_order() {
        let log = parse_log(CLEAN, &[]).expect("clean log parses");
        assert_eq!(log.values.len(), 36);
        assert_eq!(log.values[0], ("dly".to_string(), 2.211082e-10));
        assert_eq!(log.values[1].0, "clk_to_q_rise_delay_long");
        assert_eq!(
            log.all("dly"),
            [2.211082e-10, 2.211082e-10, 2.338398e-10, 2.338398e-10]
        );
        assert_eq!(log.all("dly.echo"), [2.21108e-10, 2.3384e-10]);
        assert_eq!(log.get("tcross"), Some(3.317173e-09));
        assert_eq!(log.get("charge"), Some(-5.16612e-14));
        assert_eq!(log.get("qmin"), Some(-2.570183e-02));
        assert_eq!(log.get("pick[2]"), Some(2.0));
        assert_eq!(log.get("load"), Some(10e-15));
        assert_eq!(log.get("rows"), Some(7.0));
        assert!(!log.has("bad"));
    }

    #[test]
    fn may_fail_excuses_only_named_measures() {
        let log = parse_log(MAY_FAIL, &names(&["BAD", "Late"])).expect("excused log parses");
        let found: Vec<&str> = log.values.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(found, ["rise", "vend"]);

        fails_at(MAY_FAIL, &[], "measure  bad", "measure bad failed");
        fails_at(MAY_FAIL, &["bad"], "measure  late", "measure late failed");
        fails_at(MAY_FAIL, &["rise"], "measure  bad", "measure bad failed");
    }

    #[test]
    fn may_fail_excuses_nothing_else() {
        fails_at(CHECKVALID, &["late"], "checkvalid", "vector not available");
        fails_at(DERIV, &["slope"], "measure  slope failed", "measure failed");
    }

    #[test]
    fn fixture_edited_unpaired_failure_report_fails() {
        let (number, _) = line_of(MAY_FAIL, "meas tran late");
        let text: String = MAY_FAIL
            .lines()
            .enumerate()
            .filter(|(index, _)| index + 1 != number)
            .map(|(_, line)| format!("{line}\n"))
            .collect();
        fails_at(
            &text,
            &["bad", "late"],
            "measure  late",
            "reported only once",
        );
    }

    #[test]
    fn convergence_failures_fail() {
        fails_at(TIMESTEP, &[], "Timestep too small", "timestep too small");
        assert_eq!(
            line_reason(TIMESTEP, "simulation(s) aborted"),
            "simulation aborted"
        );
        fails_at(
            STEPPING,
            &[],
            "Dynamic gmin stepping failed",
            "gmin stepping failed",
        );
        assert_eq!(
            line_reason(STEPPING, "source stepping failed"),
            "source stepping failed"
        );
    }

    #[test]
    fn deck_faults_fail() {
        fails_at(PWL, &[], "non-increasing PWL", "ngspice warning");
        fails_at(UNKNOWN_PARAM, &[], "Error on line 4", "ngspice error");
        assert_eq!(
            line_reason(UNKNOWN_PARAM, "unknown parameter"),
            "unknown parameter"
        );
        fails_at(
            MISSING_INCLUDE,
            &[],
            "Could not find include",
            "include file not found",
        );
    }

    #[test]
    fn unknown_line_fails() {
        fails_at(QUIT, &[], "ngspice-45 done", "unrecognised line");
    }

    #[test]
    fn refused_values_fail() {
        fails_at(BAD_VALUES, &[], "vint", "not a finite number");
        assert!(line_reason(BAD_VALUES, "vavg").contains("empty measure window"));
        assert!(line_reason(BAD_VALUES, "huge").contains("not a finite number"));
        assert!(line_reason(BAD_VALUES, "load").contains("not a plain number"));
    }

    #[test]
    fn fixture_edited_logs_fail() {
        let garbled = CLEAN.replacen("rows = 7", "rows = 1.2.3", 1);
        fails_at(&garbled, &[], "rows = 1.2.3", "not a plain number");

        let lowercase = CLEAN.replacen("rows = 7", "doAnalyses: error: singular matrix", 1);
        fails_at(&lowercase, &[], "singular matrix", "ngspice error");

        let unfinished = CLEAN.replace("Note: Simulation executed from .control section", "");
        let error = parse_log(&unfinished, &[]).expect_err("unfinished log must fail");
        assert_eq!(
            (error.line, error.reason.as_str()),
            (0, "log ends without the end-of-run note")
        );

        let error = parse_log(" \n\n", &[]).expect_err("empty log must fail");
        assert_eq!(error.to_string(), "ngspice log: empty log");
    }
}
