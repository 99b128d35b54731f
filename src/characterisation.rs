use std::collections::BTreeMap;
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::plot::{Plot, Scale, Series};

pub const REPORT: &str = "characterisation.md";
const HEADER: [&str; 5] = ["row", "where", "value", "unit", "netlist"];
const BINS: usize = 12;
/// Corners of the alpha curves.
const CURVE_CORNERS: [&str; 3] = ["tt", "ss_hot", "ff_cold"];
/// alpha error per code 001 to 111 in Table 2 of "New CCII-based Field
/// Programmable Analog Array and its Application to a Sixth-Order
/// Butterworth LPF" (Radioengineering, 2013), section 4.
const PAPER: [f64; 7] = [0.004, 0.009, 0.024, 0.015, 0.044, 0.037, 0.049];

// VALUES
/// One figure of the run's `spec/values.csv`.
#[derive(Clone, Debug, PartialEq)]
pub struct Value {
    pub row: String,
    /// Corner, code and statistic as signoff writes them.
    pub place: String,
    pub value: f64,
    pub unit: String,
}

impl Value {
    pub fn corner(&self) -> &str {
        self.place.split([' ', ',']).next().unwrap_or("")
    }

    pub fn code(&self) -> Option<u8> {
        let (_, rest) = self.place.split_once("code=")?;
        rest.chars()
            .take_while(|c| c.is_ascii_digit())
            .collect::<String>()
            .parse()
            .ok()
    }
}

/// Splits one CSV line, with fields in double quotes where they hold commas.
fn fields(line: &str) -> Option<Vec<String>> {
    let mut list = Vec::new();
    let mut field = String::new();
    let mut quoted = false;
    let mut chars = line.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            '"' if quoted && chars.peek() == Some(&'"') => {
                field.push('"');
                chars.next();
            }
            '"' => quoted = !quoted,
            ',' if !quoted => list.push(std::mem::take(&mut field)),
            _ => field.push(c),
        }
    }
    if quoted {
        return None;
    }
    list.push(field);
    Some(list)
}

pub fn parse_values(text: &str, path: &Path) -> Result<Vec<Value>> {
    let mut lines = text.lines().enumerate();
    let header = lines.next().map(|(_, line)| line).unwrap_or("");
    if fields(header).as_deref() != Some(&HEADER.map(String::from)[..]) {
        return Err(Error::io(path, format!("expected the header '{}'", HEADER.join(","))));
    }
    let mut values = Vec::new();
    for (index, line) in lines {
        let number = index + 1;
        let list = fields(line)
            .filter(|list| list.len() == HEADER.len())
            .ok_or_else(|| Error::io(path, format!("line {number}: unparsed line '{line}'")))?;
        let value: f64 = list[2]
            .parse()
            .ok()
            .filter(|v: &f64| v.is_finite())
            .ok_or_else(|| Error::io(path, format!("line {number}: garbled value '{}'", list[2])))?;
        values.push(Value {
            row: list[0].clone(),
            place: list[1].clone(),
            value,
            unit: list[3].clone(),
        });
    }
    if values.is_empty() {
        return Err(Error::io(path, "no values"));
    }
    Ok(values)
}

pub fn load_values(path: &Path) -> Result<Vec<Value>> {
    let text = fs::read_to_string(path).map_err(|e| Error::io(path, format!("values unreadable: {e}")))?;
    parse_values(&text, path)
}

// ROWS
#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Row {
    pub name: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    #[serde(default)]
    pub unit: String,
    #[serde(default)]
    pub stretch: bool,
}

#[derive(Deserialize)]
struct RowFile {
    #[serde(rename = "spec", default)]
    rows: Vec<Row>,
}

/// The rows of the locked limits and of our own configuration.
pub fn load_rows(paths: &[PathBuf]) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for path in paths {
        let text = fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
        let file: RowFile = toml::from_str(&text).map_err(|e| Error::io(path, e))?;
        rows.extend(file.rows);
    }
    if rows.is_empty() {
        return Err(Error::Design("no [[spec]] rows in the configuration".into()));
    }
    Ok(rows)
}

impl Row {
    /// Distance of a value inside its bound, negative when outside; with
    /// both bounds, the nearer one.
    pub fn margin(&self, value: f64) -> f64 {
        let above = self.min.map(|min| value - min);
        let below = self.max.map(|max| max - value);
        match (above, below) {
            (Some(a), Some(b)) => a.min(b),
            (Some(a), None) => a,
            (None, Some(b)) => b,
            (None, None) => f64::INFINITY,
        }
    }

    fn bound(&self) -> String {
        let number = |value: f64| {
            if value != 0.0 && (value.abs() >= 1e4 || value.abs() < 1e-3) {
                format!("{value:e}")
            } else {
                format!("{value}")
            }
        };
        match (self.min, self.max) {
            (Some(min), Some(max)) => format!("{} to {}", number(min), number(max)),
            (Some(min), None) => format!("at least {}", number(min)),
            (None, Some(max)) => format!("at most {}", number(max)),
            (None, None) => "none".into(),
        }
    }
}

/// The value with the least margin; the first of equals wins.
pub fn worst<'a>(row: &Row, values: &[&'a Value]) -> Option<&'a Value> {
    values
        .iter()
        .copied()
        .fold(None, |best: Option<&Value>, value| match best {
            Some(b) if row.margin(b.value) <= row.margin(value.value) => Some(b),
            _ => Some(value),
        })
}

// BENCH TIME
/// Seconds of each bench over the run: for every run folder, the time from
/// its deck to its log.
pub fn bench_times(spec: &Path) -> Result<Vec<(String, usize, f64)>> {
    let mut times = Vec::new();
    let entries = fs::read_dir(spec).map_err(|e| Error::io(spec, e))?;
    let mut benches: Vec<PathBuf> = entries.flatten().map(|e| e.path()).filter(|p| p.is_dir()).collect();
    benches.sort();
    for bench in benches {
        let mut runs = 0;
        let mut seconds = 0.0;
        for run in fs::read_dir(&bench).map_err(|e| Error::io(&bench, e))?.flatten() {
            let deck = run.path().join("run.sp");
            let log = run.path().join("run.log");
            let modified = |path: &Path| {
                fs::metadata(path)
                    .and_then(|m| m.modified())
                    .map_err(|e| Error::io(path, e))
            };
            if !deck.is_file() {
                continue;
            }
            let span = modified(&log)?
                .duration_since(modified(&deck)?)
                .map_err(|e| Error::io(&log, e))?;
            runs += 1;
            seconds += span.as_secs_f64();
        }
        let name = bench.file_name().unwrap_or_default().to_string_lossy().to_string();
        times.push((name, runs, seconds));
    }
    Ok(times)
}

// REPORT
pub struct Inputs<'a> {
    pub values: &'a [Value],
    pub rows: &'a [Row],
    /// Rows that the run cannot measure, with the reason.
    pub not_measured: &'a [(String, String)],
    /// alpha_1 to alpha_7 of the extracted ladder at tt, from its run log.
    pub ladder: &'a [f64],
    pub times: &'a [(String, usize, f64)],
    pub cores: usize,
    pub wall: f64,
    pub run: &'a str,
}

/// alpha_1 to alpha_7 as a ladder division run prints them.
pub fn ladder_alpha(path: &Path) -> Result<Vec<f64>> {
    let text = fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
    let values = crate::ngspice::values(&text).map_err(|e| Error::io(path, e))?;
    (1..8)
        .map(|code| crate::ngspice::figure(&values, &format!("alpha_{code}")).map_err(|e| Error::io(path, e)))
        .collect()
}

fn histogram(row: &Row, values: &[&Value], run: &str) -> Result<Plot> {
    let low = values.iter().map(|v| v.value).fold(f64::INFINITY, f64::min);
    let high = values.iter().map(|v| v.value).fold(f64::NEG_INFINITY, f64::max);
    let width = if high > low {
        (high - low) / BINS as f64
    } else {
        low.abs().max(1e-12) * 0.1
    };
    let mut counts = [0usize; BINS];
    for value in values {
        let bin = (((value.value - low) / width) as usize).min(BINS - 1);
        counts[bin] += 1;
    }
    let mut points = vec![(low, 0.0)];
    for (bin, count) in counts.iter().enumerate() {
        let left = low + bin as f64 * width;
        points.push((left, *count as f64));
        points.push((left + width, *count as f64));
    }
    points.push((low + BINS as f64 * width, 0.0));
    Ok(Plot {
        origin: format!("characterisation from the values of the {run}"),
        title: format!("{} over the grid", row.name),
        x_label: if row.unit.is_empty() {
            row.name.clone()
        } else {
            format!("{} ({})", row.name, row.unit)
        },
        y_label: "values".into(),
        x_scale: Scale::Linear,
        series: vec![Series {
            name: "count".into(),
            points,
        }],
    })
}

/// The differential alpha error at each code, the first of the three that
/// the alpha bench prints.
fn alpha_curve(values: &[Value], corner: &str) -> Vec<(f64, f64)> {
    let mut by_code: BTreeMap<u8, f64> = BTreeMap::new();
    for value in values.iter().filter(|v| v.row == "alpha_error" && v.corner() == corner) {
        if let Some(code) = value.code() {
            by_code.entry(code).or_insert(value.value);
        }
    }
    by_code.into_iter().map(|(code, error)| (code as f64, error)).collect()
}

/// One sentence for each set of corners at which rows ran over mismatch.
fn mismatch_sentences(values: &[Value]) -> String {
    let mut corners_of_row: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
    for value in values.iter().filter(|v| v.place.contains("sigma of")) {
        let corners = corners_of_row.entry(&value.row).or_default();
        if !corners.contains(&value.corner()) {
            corners.push(value.corner());
        }
    }
    let mut rows_of_corners: Vec<(Vec<&str>, Vec<&str>)> = Vec::new();
    for (row, corners) in corners_of_row {
        match rows_of_corners.iter_mut().find(|(set, _)| *set == corners) {
            Some((_, rows)) => rows.push(row),
            None => rows_of_corners.push((corners, vec![row])),
        }
    }
    rows_of_corners
        .iter()
        .map(|(corners, rows)| format!("{} ran over mismatch at {}. ", and_list(rows), and_list(corners)))
        .collect()
}

fn and_list(items: &[&str]) -> String {
    match items {
        [] => String::new(),
        [one] => one.to_string(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

pub fn write(inputs: &Inputs, out: &Path) -> Result<Vec<PathBuf>> {
    let mut text = String::from("# DPCCII characterisation\n\n");
    let corners: Vec<&str> = {
        let mut list: Vec<&str> = inputs.values.iter().map(|v| v.corner()).collect();
        list.sort();
        list.dedup();
        list
    };
    writeln!(
        text,
        "We ran every bench of the block on its schematic at {} corners: the five processes at 1.62, 1.80 and \
         1.98 V and at -40, 27 and 125 C with nominal resistors and capacitors, the locked corners and our own, \
         and the locked corners with their resistors and capacitors at the other extreme. {}`signoff` judged the \
         rows, and this note reads its `spec/values.csv`.\n",
        corners.len(),
        mismatch_sentences(inputs.values)
    )
    .unwrap();

    // ROWS
    text.push_str("## Rows\n\n| Row | Bound | Worst | Where | Margin | Values outside |\n|---|---|---|---|---|---|\n");
    let mut images = Vec::new();
    for row in inputs.rows {
        if let Some((_, reason)) = inputs.not_measured.iter().find(|(name, _)| *name == row.name) {
            writeln!(
                text,
                "| {} | {} | not measured: {reason} | | | |",
                row.name,
                row.bound()
            )
            .unwrap();
            continue;
        }
        let values: Vec<&Value> = inputs.values.iter().filter(|v| v.row == row.name).collect();
        let worst =
            worst(row, &values).ok_or_else(|| Error::Design(format!("row {} has no value in the run", row.name)))?;
        let outside = values.iter().filter(|v| row.margin(v.value) < 0.0).count();
        let unit = if row.unit.is_empty() {
            String::new()
        } else {
            format!(" {}", row.unit)
        };
        writeln!(
            text,
            "| {}{} | {} | {:.4e}{unit} | {} | {:.4e} | {} of {} |",
            row.name,
            if row.stretch { " (stretch)" } else { "" },
            row.bound(),
            worst.value,
            worst.place,
            row.margin(worst.value),
            outside,
            values.len()
        )
        .unwrap();
        images.push((row.name.clone(), histogram(row, &values, inputs.run)?));
    }
    text.push('\n');

    // HISTOGRAMS
    text.push_str(
        "## Spread over the grid\n\nEach image counts the row's values over all corners, codes and statistics.\n\n",
    );
    for (name, _) in &images {
        writeln!(text, "![{name}](characterisation_{name}.svg)\n").unwrap();
    }

    // ALPHA
    text.push_str("## alpha against code\n\nThe image gives the differential alpha error abs(alpha - code/8) at each code, at tt, ss_hot and ff_cold.\n\n![alpha](characterisation_alpha.svg)\n\n");
    let series: Vec<Series> = CURVE_CORNERS
        .iter()
        .map(|corner| Series {
            name: corner.to_string(),
            points: alpha_curve(inputs.values, corner),
        })
        .collect();
    if series.iter().any(|s| s.points.len() < 2) {
        return Err(Error::Design(
            "the run lacks alpha_error at tt, ss_hot or ff_cold".into(),
        ));
    }
    let alpha = Plot {
        origin: format!("characterisation from the values of the {}", inputs.run),
        title: "alpha error against code".into(),
        x_label: "code".into(),
        y_label: "abs(alpha - code/8)".into(),
        x_scale: Scale::Linear,
        series,
    };

    // PAPER
    let ours = alpha_curve(inputs.values, "tt");
    if ours.len() != 7 || inputs.ladder.len() != 7 {
        return Err(Error::Design("the paper comparison needs codes 001 to 111".into()));
    }
    text.push_str(
        "## Against the paper\n\nThe paper's Table 2 gives the alpha error of its 90 nm block at codes 001 to 111 (\"New \
         CCII-based Field Programmable Analog Array and its Application to a Sixth-Order Butterworth LPF\", \
         Radioengineering, 2013, section 4). We set beside it our block's differential alpha error at tt, 1.80 V and \
         27 C with Y driven, and the error of our extracted ladder alone at tt. It is a comparison only.\n\n\
         | Code | Paper | Our block | Our ladder alone |\n|---|---|---|---|\n",
    );
    for (index, ((code, error), paper)) in ours.iter().zip(PAPER).enumerate() {
        let ladder = (inputs.ladder[index] - *code / 8.0).abs();
        writeln!(text, "| {:03b} | {paper} | {error:.5} | {ladder:.5} |", *code as u8).unwrap();
    }
    text.push('\n');

    // TIME
    writeln!(
        text,
        "## Time\n\nThe grid took {:.0} s of wall time on {} cores. Each bench's time is the sum over its runs of the \
         time from its deck to its log.\n\n| Bench | Runs | Seconds |\n|---|---|---|",
        inputs.wall, inputs.cores
    )
    .unwrap();
    for (bench, runs, seconds) in inputs.times {
        writeln!(text, "| {bench} | {runs} | {seconds:.0} |").unwrap();
    }
    writeln!(
        text,
        "\nThis note was generated by `captune_sizer characterisation` from the {}.",
        inputs.run
    )
    .unwrap();

    fs::create_dir_all(out).map_err(|e| Error::io(out, e))?;
    let mut written = Vec::new();
    for (name, plot) in images {
        let path = out.join(format!("characterisation_{name}.svg"));
        plot.write(&path)?;
        written.push(path);
    }
    let path = out.join("characterisation_alpha.svg");
    alpha.write(&path)?;
    written.push(path);
    let path = out.join(REPORT);
    fs::write(&path, text).map_err(|e| Error::io(&path, e))?;
    written.push(path);
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "row,where,value,unit,netlist\n\
        iq,tt,4.1e-4,A,schematic\n\
        iq,ss_hot,4.8e-4,A,schematic\n\
        x_offset,\"tt, 3sigma of 40 samples\",-0.007,V,schematic\n\
        x_offset,\"tt, 3sigma of 40 samples\",0.009,V,schematic\n";

    fn row(name: &str, min: Option<f64>, max: Option<f64>) -> Row {
        Row {
            name: name.into(),
            min,
            max,
            unit: String::new(),
            stretch: false,
        }
    }

    #[test]
    fn reads_quoted_places() {
        let values = parse_values(TEXT, Path::new("values.csv")).unwrap();
        assert_eq!(values.len(), 4);
        assert_eq!(values[2].place, "tt, 3sigma of 40 samples");
        assert_eq!(values[2].corner(), "tt");
        assert_eq!(values[0].corner(), "tt");
    }

    #[test]
    fn names_the_corners_of_each_mismatch_row() {
        let text = format!(
            "{TEXT}alpha_mismatch_corners,\"ss_hot code=7, 3sigma of 40 samples\",0.018,,schematic\n\
             alpha_mismatch_corners,\"ff_cold code=7, 3sigma of 40 samples\",0.021,,schematic\n\
             z_offset,\"tt code=1, 3sigma of 40 samples\",-0.06,V,schematic\n"
        );
        let values = parse_values(&text, Path::new("values.csv")).unwrap();
        assert_eq!(
            mismatch_sentences(&values),
            "alpha_mismatch_corners ran over mismatch at ss_hot and ff_cold. \
             x_offset and z_offset ran over mismatch at tt. "
        );
        assert_eq!(mismatch_sentences(&values[..2]), "");
    }

    #[test]
    fn reads_the_code() {
        let value = Value {
            row: "alpha_error".into(),
            place: "ss_hot code=7".into(),
            value: 0.008,
            unit: String::new(),
        };
        assert_eq!(value.code(), Some(7));
        assert_eq!(value.corner(), "ss_hot");
    }

    #[test]
    fn garbled_value_and_unparsed_line_name_the_file() {
        let garbled = TEXT.replace("4.8e-4", "4.8e-4x");
        let error = parse_values(&garbled, Path::new("values.csv")).unwrap_err().to_string();
        assert!(error.contains("values.csv") && error.contains("garbled"), "{error}");
        let unparsed = format!("{TEXT}iq,\"tt,4e-4,A,schematic\n");
        let error = parse_values(&unparsed, Path::new("values.csv"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("unparsed"), "{error}");
        assert!(parse_values("row,where\n", Path::new("values.csv")).is_err());
        assert!(load_values(Path::new("/nonexistent/values.csv"))
            .unwrap_err()
            .to_string()
            .contains("/nonexistent"));
    }

    #[test]
    fn worst_takes_the_least_margin_in_either_order() {
        let values = parse_values(TEXT, Path::new("values.csv")).unwrap();
        let iq = row("iq", None, Some(6e-4));
        let mut list: Vec<&Value> = values.iter().filter(|v| v.row == "iq").collect();
        assert_eq!(worst(&iq, &list).unwrap().corner(), "ss_hot");
        list.reverse();
        assert_eq!(worst(&iq, &list).unwrap().corner(), "ss_hot");

        // with both bounds the nearer one decides: 0.009 is 6 mV inside, -0.007 is 8 mV inside
        let offset = row("x_offset", Some(-0.015), Some(0.015));
        let mut list: Vec<&Value> = values.iter().filter(|v| v.row == "x_offset").collect();
        assert_eq!(worst(&offset, &list).unwrap().value, 0.009);
        list.reverse();
        assert_eq!(worst(&offset, &list).unwrap().value, 0.009);
    }

    #[test]
    fn margin_is_negative_just_past_and_positive_just_inside() {
        let bw = row("follower_bw", Some(40e6), None);
        assert!(bw.margin(40.1e6) > 0.0 && bw.margin(39.9e6) < 0.0);
        let iq = row("iq", None, Some(6e-4));
        assert!(iq.margin(5.99e-4) > 0.0 && iq.margin(6.01e-4) < 0.0);
    }

    #[test]
    fn missing_row_fails() {
        let values = parse_values(TEXT, Path::new("values.csv")).unwrap();
        let rows = [row("iq", None, Some(6e-4)), row("follower_bw", Some(40e6), None)];
        let inputs = Inputs {
            values: &values,
            rows: &rows,
            not_measured: &[],
            ladder: &[0.125; 7],
            times: &[],
            cores: 1,
            wall: 1.0,
            run: "test",
        };
        let folder = std::env::temp_dir().join(format!("captune_characterisation_{}", std::process::id()));
        let error = write(&inputs, &folder).unwrap_err().to_string();
        assert!(error.contains("follower_bw has no value"), "{error}");
        let _ = fs::remove_dir_all(&folder);
    }
}
