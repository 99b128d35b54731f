use std::collections::BTreeMap;
use std::fmt::{self, Write};
use std::fs;
use std::path::{Path, PathBuf};

use super::TEMPERATURES;
use crate::device::{self, CapMimM3, ResHighPo, ResXhighPo};
use crate::error::{Error, Result};
use crate::{ngspice, pdk};

// GRID
pub const FILE: &str = "passives.tsv";
/// Body widths of the table, in um: the kit's four narrowest.
pub const WIDTHS: [f64; 4] = {
    let kit = pdk::POLY_RESISTOR_WIDTHS;
    [kit[0], kit[1], kit[2], kit[3]]
};
/// Lengths of the two resistors measured at each width, in um.
pub const LENGTHS: [f64; 2] = [10.0, 20.0];
/// Sides of the two square MIM capacitors measured, in um.
pub const SIDES: [f64; 2] = [10.0, 20.0];
/// Voltage across each measured resistor, small enough that the voltage
/// coefficient of res_xhigh_po stays out of the figure.
pub const BIAS: f64 = 0.1;

const COLUMNS: [&str; 6] = ["kind", "corner", "temp", "w", "body", "edge"];
const NO_WIDTH: &str = "-";

pub fn path(folder: &Path) -> PathBuf {
    folder.join(FILE)
}

// DEVICES
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Resistor {
    HighPo,
    XhighPo,
}

impl Resistor {
    pub const ALL: [Resistor; 2] = [Resistor::HighPo, Resistor::XhighPo];

    pub fn name(self) -> &'static str {
        match self {
            Resistor::HighPo => "res_high_po",
            Resistor::XhighPo => "res_xhigh_po",
        }
    }

    /// One kit device of this kind, W and L in um.
    pub fn device(self, w: f64, l: f64) -> Result<device::Device> {
        Ok(match self {
            Resistor::HighPo => device::Device::ResHighPo(ResHighPo::new(w, l, 1)?),
            Resistor::XhighPo => device::Device::ResXhighPo(ResXhighPo::new(w, l, 1)?),
        })
    }
}

impl fmt::Display for Resistor {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.name())
    }
}

/// Resistor and capacitor corner together, as the locked limits pair them.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum PassiveCorner {
    Nominal,
    High,
    Low,
}

impl PassiveCorner {
    pub const ALL: [PassiveCorner; 3] = [PassiveCorner::Nominal, PassiveCorner::High, PassiveCorner::Low];

    pub fn name(self) -> &'static str {
        match self {
            PassiveCorner::Nominal => "nominal",
            PassiveCorner::High => "high",
            PassiveCorner::Low => "low",
        }
    }

    /// The section of the kit's library with tt transistors and these passives.
    pub fn section(self) -> &'static str {
        match self {
            PassiveCorner::Nominal => "tt",
            PassiveCorner::High => "hh",
            PassiveCorner::Low => "ll",
        }
    }

    /// The `res` or `cap` entry of a limits corner, where none means nominal.
    pub fn parse(name: Option<&str>) -> Result<PassiveCorner> {
        match name {
            None => Ok(PassiveCorner::Nominal),
            Some(name) => PassiveCorner::ALL
                .into_iter()
                .find(|corner| corner.name() == name)
                .ok_or_else(|| {
                    Error::Design(format!(
                        "unknown passive corner '{name}'; nominal, high and low are known"
                    ))
                }),
        }
    }

    /// The line that loads the kit's models at this corner.
    pub fn models(self) -> Result<String> {
        Ok(format!(".lib {} {}\n", pdk::model_library()?.display(), self.section()))
    }
}

impl fmt::Display for PassiveCorner {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.name())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
enum Kind {
    Resistor(Resistor),
    Mim,
}

impl Kind {
    const ALL: [Kind; 3] = [
        Kind::Resistor(Resistor::HighPo),
        Kind::Resistor(Resistor::XhighPo),
        Kind::Mim,
    ];

    fn name(self) -> &'static str {
        match self {
            Kind::Resistor(resistor) => resistor.name(),
            Kind::Mim => "cap_mim_m3_1",
        }
    }

    fn parse(name: &str) -> Option<Kind> {
        Kind::ALL.into_iter().find(|kind| kind.name() == name)
    }

    /// Indices into WIDTHS of this kind's rows; the MIM has one row without a width.
    fn widths(self) -> Vec<Option<usize>> {
        match self {
            Kind::Resistor(_) => (0..WIDTHS.len()).map(Some).collect(),
            Kind::Mim => vec![None],
        }
    }
}

/// Kind, corner, temperature and index into WIDTHS of one row.
type Key = (Kind, PassiveCorner, i32, Option<usize>);

fn every_key() -> Vec<Key> {
    let mut keys = Vec::new();
    for kind in Kind::ALL {
        for corner in PassiveCorner::ALL {
            for temp in TEMPERATURES {
                for width in kind.widths() {
                    keys.push((kind, corner, temp, width));
                }
            }
        }
    }
    keys
}

fn width_index(w: f64) -> Option<usize> {
    WIDTHS.iter().position(|width| (width - w).abs() < 1e-9)
}

fn describe(key: &Key) -> String {
    let (kind, corner, temp, width) = key;
    match width {
        Some(index) => format!("{} {corner} {temp} C W = {} um", kind.name(), WIDTHS[*index]),
        None => format!("{} {corner} {temp} C", kind.name()),
    }
}

// TABLE
/// Resistors as R = edge + body * L in Ohm, with body in Ohm/um and the
/// contact heads in edge. The MIM as C = body * W * L + edge * 2 (W + L) in
/// F, with body in F/um2 and edge in F/um. W and L are drawn, in um.
/// ngspice drops the temperature coefficients of res_xhigh_po's body, whose
/// value is an expression, so its rows barely move with temperature (kit
/// issue google/skywater-pdk#169).
#[derive(Clone, Debug)]
pub struct Passives {
    rows: BTreeMap<Key, [f64; 2]>,
    source: PathBuf,
}

impl Passives {
    fn new(rows: BTreeMap<Key, [f64; 2]>, source: PathBuf) -> Result<Passives> {
        for key in every_key() {
            if !rows.contains_key(&key) {
                return Err(Error::io(
                    &source,
                    format!("no row for {}; the table is cut short or has gaps", describe(&key)),
                ));
            }
        }
        Ok(Passives { rows, source })
    }

    pub fn source(&self) -> &Path {
        &self.source
    }

    pub fn to_text(&self) -> String {
        let mut text = String::from(
            "# passives table written by captune_sizer tables from ngspice operating points, \
             R = edge + body * L in Ohm and C = body * W * L + edge * 2 (W + L) in F with W and L in um\n",
        );
        text.push_str(&COLUMNS.join("\t"));
        text.push('\n');
        for ((kind, corner, temp, width), [body, edge]) in &self.rows {
            let width = width.map_or(NO_WIDTH.to_string(), |index| WIDTHS[index].to_string());
            writeln!(
                text,
                "{}\t{corner}\t{temp}\t{width}\t{body:.6e}\t{edge:.6e}",
                kind.name()
            )
            .unwrap();
        }
        text
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        if let Some(folder) = path.parent() {
            fs::create_dir_all(folder).map_err(|e| Error::io(folder, e))?;
        }
        fs::write(path, self.to_text()).map_err(|e| Error::io(path, e))
    }

    pub fn load(path: &Path) -> Result<Passives> {
        let text = fs::read_to_string(path).map_err(|e| Error::io(path, format!("passives table unreadable: {e}")))?;
        Passives::parse(&text, path)
    }

    /// Reads a table file. A row of an unknown kind, corner, temperature or
    /// width, a row given twice, a missing row or a number that does not
    /// parse is an error naming the file.
    pub fn parse(text: &str, path: &Path) -> Result<Passives> {
        let fail = |line: usize, message: String| Error::io(path, format!("line {line}: {message}"));
        let mut lines = text.lines().enumerate().map(|(n, line)| (n + 1, line));
        let mut columns_seen = false;
        for (number, line) in lines.by_ref() {
            if line.starts_with('#') {
                continue;
            }
            if line.split('\t').ne(COLUMNS.iter().copied()) {
                return Err(fail(
                    number,
                    format!("expected the column line '{}'", COLUMNS.join(" ")),
                ));
            }
            columns_seen = true;
            break;
        }
        if !columns_seen {
            return Err(Error::io(path, "no column line; the table is empty or cut short"));
        }

        let mut rows = BTreeMap::new();
        for (number, line) in lines {
            if line.is_empty() {
                continue;
            }
            let fields: Vec<&str> = line.split('\t').collect();
            if fields.len() != COLUMNS.len() {
                return Err(fail(number, format!("{} fields, not {}", fields.len(), COLUMNS.len())));
            }
            let kind = Kind::parse(fields[0]).ok_or_else(|| fail(number, format!("unknown kind '{}'", fields[0])))?;
            let corner = PassiveCorner::parse(Some(fields[1])).map_err(|e| fail(number, e.to_string()))?;
            let temp: i32 = fields[2]
                .parse()
                .ok()
                .filter(|temp| TEMPERATURES.contains(temp))
                .ok_or_else(|| {
                    fail(
                        number,
                        format!("temperature '{}' is not one of {TEMPERATURES:?} C", fields[2]),
                    )
                })?;
            let width = match kind {
                Kind::Mim if fields[3] == NO_WIDTH => None,
                Kind::Mim => return Err(fail(number, format!("a MIM row takes '{NO_WIDTH}' for its width"))),
                Kind::Resistor(_) => {
                    let w: f64 = fields[3]
                        .parse()
                        .map_err(|_| fail(number, format!("garbled number '{}'", fields[3])))?;
                    Some(width_index(w).ok_or_else(|| {
                        fail(
                            number,
                            format!("width {w} um is not one of the tabled widths {WIDTHS:?} um"),
                        )
                    })?)
                }
            };
            let mut pair = [0.0; 2];
            for (slot, field) in pair.iter_mut().zip(&fields[4..]) {
                *slot = field
                    .parse::<f64>()
                    .ok()
                    .filter(|value| value.is_finite())
                    .ok_or_else(|| fail(number, format!("garbled number '{field}'")))?;
            }
            if !(pair[0] > 0.0) {
                return Err(fail(number, format!("body coefficient {} is not positive", pair[0])));
            }
            let key = (kind, corner, temp, width);
            if rows.insert(key, pair).is_some() {
                return Err(fail(number, format!("second row for {}", describe(&key))));
            }
        }
        Passives::new(rows, path.to_path_buf())
    }

    // LOOKUP
    fn row(&self, kind: Kind, corner: PassiveCorner, temp: i32, w: Option<f64>) -> Result<[f64; 2]> {
        if !TEMPERATURES.contains(&temp) {
            return Err(Error::Design(format!(
                "{}: no passives at {temp} C; the table holds {TEMPERATURES:?} C",
                self.source.display()
            )));
        }
        let width = match w {
            Some(w) => Some(width_index(w).ok_or_else(|| {
                Error::Design(format!(
                    "{}: {} W = {w} um is not a tabled width; the table holds {WIDTHS:?} um",
                    self.source.display(),
                    kind.name()
                ))
            })?),
            None => None,
        };
        Ok(self.rows[&(kind, corner, temp, width)])
    }

    /// Resistance in Ohm of a resistor of drawn W and L in um.
    pub fn resistance(&self, kind: Resistor, corner: PassiveCorner, temp: i32, w: f64, l: f64) -> Result<f64> {
        let [body, edge] = self.row(Kind::Resistor(kind), corner, temp, Some(w))?;
        if !(l >= pdk::POLY_RESISTOR_MIN_L - 1e-9) {
            return Err(Error::Design(format!(
                "{kind}: length {l} um is below the kit minimum of {} um",
                pdk::POLY_RESISTOR_MIN_L
            )));
        }
        Ok(edge + body * l)
    }

    /// Drawn length in um of a resistor of drawn W in um and `resistance` in Ohm.
    pub fn length_for(&self, kind: Resistor, corner: PassiveCorner, temp: i32, w: f64, resistance: f64) -> Result<f64> {
        let [body, edge] = self.row(Kind::Resistor(kind), corner, temp, Some(w))?;
        let l = (resistance - edge) / body;
        if !(l >= pdk::POLY_RESISTOR_MIN_L - 1e-9) {
            return Err(Error::Design(format!(
                "{kind}: {resistance} Ohm at W = {w} um needs L = {l:.3} um, below the kit minimum of {} um",
                pdk::POLY_RESISTOR_MIN_L
            )));
        }
        Ok(pdk::up_to_grid(l))
    }

    /// Equal segments in series for `resistance`, none longer than
    /// `longest` um: their count and the drawn length of each, on the grid.
    pub fn segments_for(
        &self,
        kind: Resistor,
        corner: PassiveCorner,
        temp: i32,
        w: f64,
        resistance: f64,
        longest: f64,
    ) -> Result<(u32, f64)> {
        let whole = self.length_for(kind, corner, temp, w, resistance)?;
        let mut count = (whole / longest).ceil().max(1.0) as u32;
        loop {
            let l = self.length_for(kind, corner, temp, w, resistance / count as f64)?;
            if l <= longest + 1e-9 {
                return Ok((count, l));
            }
            count += 1;
        }
    }

    /// Capacitance in F of a MIM capacitor of drawn W and L in um.
    pub fn capacitance(&self, corner: PassiveCorner, temp: i32, w: f64, l: f64) -> Result<f64> {
        let [body, edge] = self.row(Kind::Mim, corner, temp, None)?;
        if !(w >= pdk::MIM_MIN_SIDE - 1e-9 && l >= pdk::MIM_MIN_SIDE - 1e-9) {
            return Err(Error::Design(format!(
                "{}: {w} um by {l} um is below the kit minimum side of {} um",
                CapMimM3::MODEL,
                pdk::MIM_MIN_SIDE
            )));
        }
        Ok(body * w * l + edge * 2.0 * (w + l))
    }

    /// Side in um of the square MIM capacitor of `capacitance` in F, on the manufacturing grid.
    pub fn side_for(&self, corner: PassiveCorner, temp: i32, capacitance: f64) -> Result<f64> {
        let [body, edge] = self.row(Kind::Mim, corner, temp, None)?;
        let side = pdk::on_grid(((4.0 * edge * edge + body * capacitance).sqrt() - 2.0 * edge) / body);
        if !(side >= pdk::MIM_MIN_SIDE - 1e-9) {
            return Err(Error::Design(format!(
                "{}: {capacitance:e} F needs a side of {side:.3} um, below the kit minimum of {} um",
                CapMimM3::MODEL,
                pdk::MIM_MIN_SIDE
            )));
        }
        Ok(side)
    }
}

// BUILD
fn resistor_instance(kind: Resistor, width: usize, length: usize) -> String {
    let letter = match kind {
        Resistor::HighPo => 'h',
        Resistor::XhighPo => 'x',
    };
    format!("r{letter}_{width}_{length}")
}

fn mim_instance(side: usize) -> String {
    format!("c_{side}")
}

/// One deck with every measured device at one passive corner, run at each
/// temperature in turn. Each resistor has its own 0 V source that carries
/// its current to ground.
pub fn deck(corner: PassiveCorner) -> Result<String> {
    let mut deck = format!("* passives at {corner}\n{}", corner.models()?);
    writeln!(deck, "vbias top 0 {BIAS}").unwrap();
    for kind in Resistor::ALL {
        for (w, &width) in WIDTHS.iter().enumerate() {
            for (l, &length) in LENGTHS.iter().enumerate() {
                let name = resistor_instance(kind, w, l);
                let sense = format!("{name}_sense");
                let nets = ["top".to_string(), sense.clone(), "0".to_string()];
                writeln!(deck, "{}", kind.device(width, length)?.spice_line(&name, &nets)?).unwrap();
                writeln!(deck, "v{name} {sense} 0 0").unwrap();
            }
        }
    }
    for (s, &side) in SIDES.iter().enumerate() {
        let mim = device::Device::CapMimM3(CapMimM3::new(side, side, 1)?);
        writeln!(
            deck,
            "{}",
            mim.spice_line(&mim_instance(s), &["top".into(), "0".into()])?
        )
        .unwrap();
    }

    // option temp before each op gives the figures of a deck with .temp
    deck.push_str(".control\n");
    for (t, temp) in TEMPERATURES.iter().enumerate() {
        writeln!(deck, "option temp={temp}\nop").unwrap();
        let mut names = Vec::new();
        for kind in Resistor::ALL {
            for w in 0..WIDTHS.len() {
                for l in 0..LENGTHS.len() {
                    let name = resistor_instance(kind, w, l);
                    writeln!(deck, "let {name}_t{t} = i(v{name})").unwrap();
                    names.push(format!("{name}_t{t}"));
                }
            }
        }
        for s in 0..SIDES.len() {
            let name = mim_instance(s);
            writeln!(deck, "let {name}_t{t} = @c.x{name}.c1[capacitance]").unwrap();
            names.push(format!("{name}_t{t}"));
        }
        writeln!(deck, "print {}", names.join(" ")).unwrap();
    }
    deck.push_str(".endc\n.end\n");
    Ok(deck)
}

/// Body and edge of a straight line through two points.
fn line_through(x: [f64; 2], y: [f64; 2]) -> [f64; 2] {
    let body = (y[1] - y[0]) / (x[1] - x[0]);
    [body, y[0] - body * x[0]]
}

/// Runs one passive corner in its own run folder and gives its rows.
fn run(corner: PassiveCorner, runs: &Path) -> Result<Vec<(Key, [f64; 2])>> {
    let folder = runs.join(format!("passives_{corner}"));
    let _ = fs::remove_dir_all(&folder);
    let text = ngspice::run(&folder, "passives", &deck(corner)?)?;
    let values = ngspice::values(&text)?;
    let log = folder.join("passives.out");
    let read = |name: String| ngspice::figure(&values, &name).map_err(|e| Error::io(&log, e));

    let mut rows = Vec::new();
    for (t, &temp) in TEMPERATURES.iter().enumerate() {
        for kind in Resistor::ALL {
            for w in 0..WIDTHS.len() {
                let mut resistances = [0.0; 2];
                for (l, resistance) in resistances.iter_mut().enumerate() {
                    *resistance = BIAS / read(format!("{}_t{t}", resistor_instance(kind, w, l)))?;
                }
                let key = (Kind::Resistor(kind), corner, temp, Some(w));
                let [body, edge] = line_through(LENGTHS, resistances);
                if !(resistances[0] > 0.0 && body > 0.0) {
                    return Err(Error::io(
                        &log,
                        format!("{} measures {resistances:?} Ohm at L = {LENGTHS:?} um", describe(&key)),
                    ));
                }
                rows.push((key, [body, edge]));
            }
        }

        // C / s = body * s + 4 edge for a square of side s
        let mut per_side = [0.0; 2];
        for (s, value) in per_side.iter_mut().enumerate() {
            *value = read(format!("{}_t{t}", mim_instance(s)))? / SIDES[s];
        }
        let key = (Kind::Mim, corner, temp, None);
        let [slope, intercept] = line_through(SIDES, per_side);
        if !(slope > 0.0) {
            return Err(Error::io(
                &log,
                format!("{} measures {per_side:?} F/um at sides {SIDES:?} um", describe(&key)),
            ));
        }
        rows.push((key, [slope, intercept / 4.0]));
    }
    Ok(rows)
}

/// Measures every passive corner, `workers` ngspice processes at once, and
/// writes the table to `out`.
pub fn build(out: &Path, runs: &Path, workers: usize, progress: &(dyn Fn(&str) + Sync)) -> Result<PathBuf> {
    let corners = PassiveCorner::ALL;
    let results = ngspice::in_parallel(
        &corners,
        workers,
        |&corner| run(corner, runs),
        |corner, result, time, count| {
            let state = if result.is_ok() { "done" } else { "failed" };
            progress(&format!(
                "passives: {corner} {state} in {:.1} s ({count} of {})",
                time.as_secs_f64(),
                corners.len()
            ))
        },
    );
    let mut rows = BTreeMap::new();
    for (result, _) in results {
        rows.extend(result?);
    }
    let path = path(out);
    Passives::new(rows, path.clone())?.write(&path)?;
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    // A made-up table whose every row has a known answer.
    fn made_up() -> String {
        let mut text = String::from("# made up for the tests\nkind\tcorner\ttemp\tw\tbody\tedge\n");
        for (k, kind) in Resistor::ALL.iter().enumerate() {
            for (c, corner) in PassiveCorner::ALL.iter().enumerate() {
                for temp in TEMPERATURES {
                    for w in WIDTHS {
                        let body = 300.0 * (k as f64 * 6.0 + 1.0) * (1.0 + 0.1 * c as f64) / w;
                        writeln!(text, "{kind}\t{corner}\t{temp}\t{w}\t{body:.6e}\t{:.6e}", 200.0 / w).unwrap();
                    }
                }
            }
        }
        for corner in PassiveCorner::ALL {
            for temp in TEMPERATURES {
                writeln!(text, "cap_mim_m3_1\t{corner}\t{temp}\t-\t2.000000e-15\t3.000000e-16").unwrap();
            }
        }
        text
    }

    fn table() -> Passives {
        Passives::parse(&made_up(), Path::new("made_up.tsv")).unwrap()
    }

    #[test]
    fn rows_read_back() {
        let table = table();
        let r = table
            .resistance(Resistor::HighPo, PassiveCorner::Nominal, 27, 1.41, 33.0)
            .unwrap();
        assert!((r / ((300.0 * 33.0 + 200.0) / 1.41) - 1.0).abs() < 1e-6, "{r}");
        let r = table
            .resistance(Resistor::XhighPo, PassiveCorner::Low, -40, 0.35, 300.0)
            .unwrap();
        assert!((r / ((2100.0 * 1.2 * 300.0 + 200.0) / 0.35) - 1.0).abs() < 1e-6, "{r}");
        let c = table.capacitance(PassiveCorner::High, 125, 31.0, 31.0).unwrap();
        assert!((c / (2e-15 * 961.0 + 3e-16 * 124.0) - 1.0).abs() < 1e-9, "{c}");
    }

    #[test]
    fn text_reads_back() {
        let table = table();
        let again = Passives::parse(&table.to_text(), Path::new("again.tsv")).unwrap();
        assert_eq!(table.rows, again.rows);
    }

    #[test]
    fn garbled_number_names_its_file_and_line() {
        let text = made_up().replacen("\t2.000000e-15", "\t2.0x0000e-15", 1);
        let error = Passives::parse(&text, Path::new("garbled.tsv"))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("garbled.tsv") && error.contains("line 75") && error.contains("garbled number"),
            "{error}"
        );
    }

    #[test]
    fn cut_table_names_its_file() {
        let cut: String = made_up().lines().take(40).map(|line| format!("{line}\n")).collect();
        let error = Passives::parse(&cut, Path::new("cut.tsv")).unwrap_err().to_string();
        assert!(error.contains("cut.tsv") && error.contains("cut short"), "{error}");
        let error = Passives::parse("# nothing\n", Path::new("empty.tsv"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("empty.tsv") && error.contains("cut short"), "{error}");
    }

    #[test]
    fn row_given_twice_fails() {
        let text = made_up();
        let first = text.lines().nth(2).unwrap();
        let error = Passives::parse(&format!("{text}{first}\n"), Path::new("twice.tsv"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("twice.tsv") && error.contains("second row"), "{error}");
    }

    #[test]
    fn unknown_width_fails() {
        let table = table();
        let error = table
            .resistance(Resistor::HighPo, PassiveCorner::Nominal, 27, 5.73, 10.0)
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("not a tabled width") && error.contains("2.85"),
            "{error}"
        );
        assert!(table
            .length_for(Resistor::XhighPo, PassiveCorner::High, 27, 0.5, 1e5)
            .is_err());
        let text = made_up().replacen("\t0.69\t", "\t0.7\t", 1);
        let error = Passives::parse(&text, Path::new("width.tsv")).unwrap_err().to_string();
        assert!(error.contains("width.tsv") && error.contains("0.7 um"), "{error}");
    }

    #[test]
    fn segments_are_equal_and_none_too_long() {
        let table = table();
        let at = |r: f64, longest: f64| {
            table
                .segments_for(Resistor::XhighPo, PassiveCorner::Nominal, 27, 0.35, r, longest)
                .unwrap()
        };
        let single = table
            .length_for(Resistor::XhighPo, PassiveCorner::Nominal, 27, 0.35, 2e6)
            .unwrap();
        let (count, l) = at(2e6, single);
        assert_eq!((count, l), (1, single));
        let (count, l) = at(2e6, single - 0.005);
        assert_eq!(count, 2);
        assert!(l < single / 2.0, "the edges of two segments leave less body: {l}");
        let (count, l) = at(2e6, 30.0);
        assert!(l <= 30.0 && count as f64 * 30.0 >= single - 30.0, "{count} of {l}");
        let r = table
            .resistance(Resistor::XhighPo, PassiveCorner::Nominal, 27, 0.35, l)
            .unwrap();
        assert!(count as f64 * r >= 2e6, "{count} of {r}");
    }

    #[test]
    fn untabled_temperature_fails() {
        let table = table();
        assert!(table
            .resistance(Resistor::HighPo, PassiveCorner::Nominal, 85, 0.35, 10.0)
            .is_err());
        assert!(table.capacitance(PassiveCorner::Nominal, 0, 10.0, 10.0).is_err());
    }

    #[test]
    fn inverses_invert() {
        let table = table();
        for kind in Resistor::ALL {
            for corner in PassiveCorner::ALL {
                let r = table.resistance(kind, corner, 125, 0.69, 47.3).unwrap();
                let l = table.length_for(kind, corner, 125, 0.69, r).unwrap();
                assert!((l - 47.3).abs() < 1e-9, "{kind} {corner} {l}");
                let above = table.length_for(kind, corner, 125, 0.69, r * 1.00001).unwrap();
                assert!((above - 47.305).abs() < 1e-9, "{kind} {corner} {above}");
            }
        }
        let c = table.capacitance(PassiveCorner::Low, -40, 17.5, 17.5).unwrap();
        let side = table.side_for(PassiveCorner::Low, -40, c).unwrap();
        assert!((side - 17.5).abs() < 1e-9, "{side}");
    }

    #[test]
    fn below_the_kit_minimum_fails() {
        let table = table();
        assert!(table
            .resistance(Resistor::HighPo, PassiveCorner::Nominal, 27, 0.35, 0.4)
            .is_err());
        let shortest = table
            .resistance(Resistor::HighPo, PassiveCorner::Nominal, 27, 0.35, 0.5)
            .unwrap();
        assert!(table
            .length_for(Resistor::HighPo, PassiveCorner::Nominal, 27, 0.35, shortest)
            .is_ok());
        assert!(table
            .length_for(Resistor::HighPo, PassiveCorner::Nominal, 27, 0.35, shortest * 0.999)
            .is_err());
        let small = table.capacitance(PassiveCorner::Nominal, 27, 2.0, 2.0).unwrap();
        assert!(table.side_for(PassiveCorner::Nominal, 27, small * 0.99).is_err());
        assert!(table.side_for(PassiveCorner::Nominal, 27, small * 1.01).is_ok());
        assert!(table.capacitance(PassiveCorner::Nominal, 27, 1.9, 10.0).is_err());
    }

    #[test]
    fn passive_corner_names() {
        assert_eq!(PassiveCorner::parse(None).unwrap(), PassiveCorner::Nominal);
        assert_eq!(PassiveCorner::parse(Some("high")).unwrap(), PassiveCorner::High);
        assert_eq!(PassiveCorner::parse(Some("low")).unwrap().section(), "ll");
        assert!(PassiveCorner::parse(Some("typical")).is_err());
    }

    #[test]
    fn deck_measures_every_device_at_every_temperature() {
        let Ok(deck) = deck(PassiveCorner::High) else {
            panic!("the kit's model library is missing; PDK_ROOT must name it");
        };
        assert!(deck.contains(" hh\n"));
        assert_eq!(deck.matches("sky130_fd_pr__res_high_po_").count(), 8);
        assert_eq!(deck.matches("sky130_fd_pr__cap_mim_m3_1 ").count(), 2);
        assert_eq!(deck.matches("\nop\n").count(), TEMPERATURES.len());
    }
}
