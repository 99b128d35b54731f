use std::collections::BTreeMap;
use std::fs;
use std::path::Path;
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::{Duration, Instant};

use crate::error::{Error, Result};
use crate::pdk;

/// The line that loads the kit's models at a process corner.
pub fn models(corner: &str) -> Result<String> {
    if !pdk::PROCESS_CORNERS.contains(&corner) {
        return Err(Error::Pdk(format!("unknown process corner '{corner}'")));
    }
    Ok(format!(".lib {} {corner}\n", pdk::model_library()?.display()))
}

/// The kit's models at a process corner with resistors and capacitors at
/// their own corners ("high", "low" or nominal), as the combined library's
/// sections assemble them.
pub fn corner_models(process: &str, res: Option<&str>, cap: Option<&str>) -> Result<String> {
    if !pdk::PROCESS_CORNERS.contains(&process) {
        return Err(Error::Pdk(format!("unknown process corner '{process}'")));
    }
    let level = |value: Option<&str>, what: &str| match value {
        None => Ok(("nom", "typical")),
        Some("high") => Ok(("high", "high")),
        Some("low") => Ok(("low", "low")),
        Some(other) => Err(Error::Pdk(format!("unknown {what} corner '{other}'"))),
    };
    let (res_file, res_name) = level(res, "resistor")?;
    let (cap_file, cap_name) = level(cap, "capacitor")?;
    let root = pdk::model_library()?;
    let root = root.parent().unwrap_or(Path::new("."));
    let mut text = String::from(
        ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n\
         .param process_mc_factor=1\n.param mismatch_factor=1\n",
    );
    let mut include = |file: String| text.push_str(&format!(".include {}\n", root.join(file).display()));
    include(format!("continuous/parameters_fet_{process}.spice"));
    include(format!("continuous/parameters_res_{res_file}.spice"));
    include(format!("continuous/parameters_cap_{cap_file}.spice"));
    for models in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"] {
        include(format!("continuous/models_{models}.spice"));
    }
    include(format!("corners/{process}.spice"));
    include(format!("corners/{process}/specialized_cells.spice"));
    include(format!("rescap/res_{res_name}__cap_{cap_name}.spice"));
    include(format!("rescap/res_{res_name}__cap_{cap_name}__lin.spice"));
    Ok(text)
}

/// A title line and the kit's models at a process corner.
pub fn header(title: &str, corner: &str) -> Result<String> {
    Ok(format!("* {title}\n{}", models(corner)?))
}

/// A bench deck with `setup` (models, parameters, cells) after its title
/// line, as signoff supplies them.
pub fn with_setup(deck: &str, setup: &str) -> String {
    let (title, body) = deck.split_once('\n').unwrap_or((deck, ""));
    format!("{title}\n{setup}{body}")
}

/// The kit's models bin a device by its width per finger only in HSPICE
/// compatibility, which the kit's own ngspice set-up selects and signoff
/// runs with; without it some narrow fingers fall into a bin whose
/// parameters are invalid.
const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

/// Runs one deck in batch mode on one thread in `folder`, which holds this
/// run alone, and returns what ngspice printed.
pub fn run(folder: &Path, name: &str, deck: &str) -> Result<String> {
    fs::create_dir_all(folder).map_err(|e| Error::io(folder, e))?;
    let deck_path = folder.join(format!("{name}.sp"));
    fs::write(&deck_path, deck).map_err(|e| Error::io(&deck_path, e))?;
    fs::write(folder.join(".spiceinit"), SPICEINIT).map_err(|e| Error::io(folder, e))?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(format!("{name}.sp"))
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| Error::io(&deck_path, format!("ngspice did not start: {e}")))?;
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    let log = folder.join(format!("{name}.out"));
    fs::write(&log, &text).map_err(|e| Error::io(&log, e))?;
    let failed = text.lines().find(|line| failure(line));
    if !output.status.success() || failed.is_some() {
        return Err(Error::io(
            &deck_path,
            format!("ngspice failed: {}", failed.unwrap_or("non-zero exit")),
        ));
    }
    Ok(text)
}

/// Runs `work` on every job, `workers` at once, and returns each result with
/// its wall time in the jobs' order. `finished` hears of each job as it
/// ends, with the count of jobs ended so far.
pub fn in_parallel<J: Sync, T: Send>(
    jobs: &[J],
    workers: usize,
    work: impl Fn(&J) -> T + Sync,
    finished: impl Fn(&J, &T, Duration, usize) + Sync,
) -> Vec<(T, Duration)> {
    let next = AtomicUsize::new(0);
    let count = AtomicUsize::new(0);
    let results = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..workers.clamp(1, jobs.len().max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(index) else {
                    break;
                };
                let start = Instant::now();
                let result = work(job);
                let time = start.elapsed();
                finished(job, &result, time, count.fetch_add(1, Ordering::SeqCst) + 1);
                results.lock().unwrap().push((index, result, time));
            });
        }
    });
    let mut results = results.into_inner().unwrap();
    results.sort_by_key(|(index, _, _)| *index);
    results.into_iter().map(|(_, result, time)| (result, time)).collect()
}

/// A line where ngspice reports a fault; printed figures never are.
fn failure(line: &str) -> bool {
    if figure_line(line).is_some() {
        return false;
    }
    let lower = line.trim().to_lowercase();
    if lower.starts_with("circuit:") {
        return false;
    }
    lower.starts_with("error")
        || lower.starts_with("fatal")
        || ["failed", "could not find", "aborted", "unknown subckt", "singular"]
            .iter()
            .any(|word| lower.contains(word))
}

fn figure_line(line: &str) -> Option<(&str, &str)> {
    let (name, value) = line.split_once(" = ")?;
    let name = name.trim();
    (!name.is_empty() && !name.contains(' ')).then_some((name, value))
}

/// Every `name = number` line of a run, in SI units. A line that looks like
/// one but has no finite number is an error, as is a name given twice.
pub fn values(text: &str) -> Result<BTreeMap<String, f64>> {
    all_values(text)?
        .into_iter()
        .map(|(name, list)| match list[..] {
            [value] => Ok((name, value)),
            _ => Err(Error::Design(format!("figure {name} printed twice"))),
        })
        .collect()
}

/// Every `name = number` line of a run, keeping each value of a name that
/// is printed more than once, in order.
pub fn all_values(text: &str) -> Result<BTreeMap<String, Vec<f64>>> {
    let mut values: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for line in text.lines() {
        let Some((name, value)) = figure_line(line) else {
            continue;
        };
        let value: f64 = value
            .trim()
            .parse()
            .ok()
            .filter(|v: &f64| v.is_finite())
            .ok_or_else(|| Error::Design(format!("unread figure line '{line}'")))?;
        values.entry(name.to_string()).or_default().push(value);
    }
    Ok(values)
}

pub fn figure(values: &BTreeMap<String, f64>, name: &str) -> Result<f64> {
    values
        .get(name)
        .copied()
        .ok_or_else(|| Error::Design(format!("no figure {name} in the run")))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_figures() {
        let values = values("Circuit: x\nalpha_3 = 3.750000e-01\nnoise\n").unwrap();
        assert_eq!(values["alpha_3"], 0.375);
    }

    #[test]
    fn garbled_figure_fails() {
        assert!(values("alpha_3 = 3.75e-0x1\n").is_err());
    }

    #[test]
    fn all_values_keeps_repeats_in_order() {
        let values = all_values("error = 2\nerror = 1\nleakage = 3\n").unwrap();
        assert_eq!(values["error"], [2.0, 1.0]);
        assert!(all_values("error = 1x\n").is_err());
        assert!(all_values("error = nan\n").is_err());
        assert!(super::values("error = inf\n").is_err());
    }

    #[test]
    fn repeated_figure_fails() {
        assert!(values("a = 1\na = 2\n").is_err());
    }

    #[test]
    fn missing_figure_fails() {
        assert!(figure(&BTreeMap::new(), "alpha_0").is_err());
    }

    #[test]
    fn fault_lines_are_told_from_figures() {
        assert!(!failure("error = 0.004"));
        assert!(failure("Error: RHS \"x\" invalid"));
        assert!(failure("doAnalyses: iteration limit reached, simulation(s) aborted"));
        assert!(!failure("Note: Simulation executed from .control section"));
        assert!(!failure("Circuit: * cdn signed division error at one code"));
    }

    #[test]
    fn parallel_results_keep_the_jobs_order() {
        let jobs: Vec<u64> = (0..20).collect();
        let heard = Mutex::new(Vec::new());
        let results = in_parallel(
            &jobs,
            4,
            |&job| {
                std::thread::sleep(Duration::from_millis(20 - job));
                job * 2
            },
            |_, _, _, count| heard.lock().unwrap().push(count),
        );
        let values: Vec<u64> = results.iter().map(|(value, _)| *value).collect();
        assert_eq!(values, jobs.iter().map(|j| j * 2).collect::<Vec<_>>());
        let mut heard = heard.into_inner().unwrap();
        heard.sort();
        assert_eq!(heard, (1..=20).collect::<Vec<_>>());
    }

    #[test]
    fn setup_follows_the_title() {
        assert_eq!(
            with_setup("* title\nV1 a 0 1\n", ".param vdd=1.8\n"),
            "* title\n.param vdd=1.8\nV1 a 0 1\n"
        );
    }

    #[test]
    fn unknown_corner_fails() {
        assert!(header("x", "xx").is_err());
    }
}
