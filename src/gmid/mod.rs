use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

use crate::device::{Nfet01v8, Pfet01v8};
use crate::error::{Error, Result};

pub mod passives;
pub mod report;
pub mod sweep;

// GRID
/// Channel lengths of the tables, in um.
pub const LENGTHS: [f64; 7] = [0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0];
pub const TEMPERATURES: [i32; 3] = [-40, 27, 125];
/// Drain-source voltages: the signal common mode and half the nominal supply.
pub const DRAIN_VOLTAGES: [f64; 2] = [0.30, 0.90];
pub const BULK_VOLTAGES: [f64; 3] = [0.0, 0.3, 0.6];
pub const GATE_STEP: f64 = 0.01;
pub const GATE_POINTS: usize = 199;
/// Width of the one-finger device that the tables are made with, in um.
pub const WIDTH: f64 = 5.0;

pub const QUANTITIES: [&str; 6] = ["id_w", "gm_id", "gds_id", "vth", "vdsat", "cgg_w"];
const COLUMNS: [&str; 10] = [
    "l", "vds", "vsb", "vgs", "id_w", "gm_id", "gds_id", "vth", "vdsat", "cgg_w",
];

pub fn gate_voltage(index: usize) -> f64 {
    index as f64 * GATE_STEP
}

// DEVICES
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Device {
    Nfet,
    Pfet,
}

impl Device {
    pub const ALL: [Device; 2] = [Device::Nfet, Device::Pfet];

    pub fn name(self) -> &'static str {
        match self {
            Device::Nfet => "nfet_01v8",
            Device::Pfet => "pfet_01v8",
        }
    }

    pub fn model(self) -> &'static str {
        match self {
            Device::Nfet => Nfet01v8::MODEL,
            Device::Pfet => Pfet01v8::MODEL,
        }
    }

    pub fn parse(name: &str) -> Result<Device> {
        Device::ALL
            .into_iter()
            .find(|device| device.name() == name || device.model() == name)
            .ok_or_else(|| {
                Error::Design(format!(
                    "no gm/ID table for device '{name}'; nfet_01v8 and pfet_01v8 have one"
                ))
            })
    }
}

impl fmt::Display for Device {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.name())
    }
}

/// Where the table of one device at one process corner and temperature lies.
pub fn table_path(folder: &Path, device: Device, corner: &str, temp: i32) -> PathBuf {
    folder.join(device.name()).join(format!("{corner}_{temp}.tsv"))
}

// POINTS
/// Every recorded quantity at one bias, in SI units. For the pfet, voltages
/// and currents are magnitudes: vgs is Vsg, vth is |Vth|.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub vgs: f64,
    /// Drain current per width, A/m (numerically uA/um).
    pub id_w: f64,
    pub gm_id: f64,
    pub gds_id: f64,
    pub vth: f64,
    pub vdsat: f64,
    /// Gate capacitance per width, F/m.
    pub cgg_w: f64,
}

impl Point {
    fn from_values(vgs: f64, values: &[f64; 6]) -> Point {
        Point {
            vgs,
            id_w: values[0],
            gm_id: values[1],
            gds_id: values[2],
            vth: values[3],
            vdsat: values[4],
            cgg_w: values[5],
        }
    }

    pub fn values(&self) -> [f64; 6] {
        [self.id_w, self.gm_id, self.gds_id, self.vth, self.vdsat, self.cgg_w]
    }

    /// Each quantity with its name, the gate voltage first.
    pub fn named(&self) -> Vec<(&'static str, f64)> {
        let mut list = vec![("vgs", self.vgs)];
        list.extend(QUANTITIES.iter().copied().zip(self.values()));
        list
    }
}

/// Bias of a lookup: L in m, Vds and Vsb in V (magnitudes for the pfet).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub l: f64,
    pub vds: f64,
    pub vsb: f64,
}

/// The quantity that fixes the gate voltage of a lookup.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Given {
    Vgs(f64),
    GmId(f64),
    /// Drain current per width, A/m.
    Density(f64),
}

// TABLES
#[derive(Clone, Debug)]
pub struct Table {
    pub device: Device,
    pub corner: String,
    pub temp: i32,
    /// Width of the swept device, m.
    pub width: f64,
    pub lengths: Vec<f64>,
    pub drains: Vec<f64>,
    pub bulks: Vec<f64>,
    pub gates: Vec<f64>,
    /// Indexed by length, drain, bulk and gate, in that order of nesting.
    values: Vec<[f64; 6]>,
    source: PathBuf,
}

/// A table's header and columns, written before the data rows.
fn header(device: Device, corner: &str, temp: i32) -> String {
    format!(
        "# gm/ID table written by captune_sizer tables from ngspice operating points\n\
         # device = {}\n# corner = {corner}\n# temp = {temp}\n# width = {WIDTH}e-6\n{}\n",
        device.name(),
        COLUMNS.join("\t")
    )
}

impl Table {
    pub fn new(
        device: Device,
        corner: &str,
        temp: i32,
        axes: [Vec<f64>; 4],
        values: Vec<[f64; 6]>,
        source: PathBuf,
    ) -> Result<Table> {
        let [lengths, drains, bulks, gates] = axes;
        let expected = lengths.len() * drains.len() * bulks.len() * gates.len();
        if values.len() != expected || expected == 0 {
            return Err(Error::io(
                &source,
                format!("{} points for a grid of {expected}", values.len()),
            ));
        }
        Ok(Table {
            device,
            corner: corner.to_string(),
            temp,
            width: WIDTH * 1e-6,
            lengths,
            drains,
            bulks,
            gates,
            values,
            source,
        })
    }

    fn index(&self, l: usize, d: usize, b: usize, g: usize) -> usize {
        ((l * self.drains.len() + d) * self.bulks.len() + b) * self.gates.len() + g
    }

    pub fn source(&self) -> &Path {
        &self.source
    }

    pub fn to_text(&self) -> String {
        let mut text = header(self.device, &self.corner, self.temp);
        for (l, length) in self.lengths.iter().enumerate() {
            for (d, vds) in self.drains.iter().enumerate() {
                for (b, vsb) in self.bulks.iter().enumerate() {
                    for (g, vgs) in self.gates.iter().enumerate() {
                        let values = &self.values[self.index(l, d, b, g)];
                        text.push_str(&format!("{length:e}\t{vds}\t{vsb}\t{vgs:.2}"));
                        for value in values {
                            text.push_str(&format!("\t{value:.6e}"));
                        }
                        text.push('\n');
                    }
                }
            }
        }
        text
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        if let Some(folder) = path.parent() {
            fs::create_dir_all(folder).map_err(|e| Error::io(folder, e))?;
        }
        fs::write(path, self.to_text()).map_err(|e| Error::io(path, e))
    }

    pub fn load(path: &Path) -> Result<Table> {
        let text = fs::read_to_string(path).map_err(|e| Error::io(path, format!("gm/ID table unreadable: {e}")))?;
        Table::parse(&text, path)
    }

    /// Reads a table file. A missing key, a row out of the grid's order, a
    /// short file or a number that does not parse is an error naming the file.
    pub fn parse(text: &str, path: &Path) -> Result<Table> {
        let fail = |line: usize, message: String| Error::io(path, format!("line {line}: {message}"));
        let mut keys = BTreeMap::new();
        let mut lines = text.lines().enumerate().map(|(n, line)| (n + 1, line));
        let mut columns_seen = false;
        for (number, line) in lines.by_ref() {
            if let Some(comment) = line.strip_prefix('#') {
                if let Some((key, value)) = comment.split_once(" = ") {
                    keys.insert(key.trim().to_string(), value.trim().to_string());
                }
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
        let key = |name: &str| {
            keys.get(name)
                .cloned()
                .ok_or_else(|| Error::io(path, format!("header lacks '# {name} = ...'")))
        };
        let device = Device::parse(&key("device")?).map_err(|e| Error::io(path, e))?;
        let corner = key("corner")?;
        let temp: i32 = key("temp")?
            .parse()
            .map_err(|_| Error::io(path, "temperature in the header is not an integer"))?;
        let width: f64 = key("width")?
            .parse()
            .map_err(|_| Error::io(path, "width in the header is not a number"))?;
        if (width - WIDTH * 1e-6).abs() > 1e-12 {
            return Err(Error::io(path, format!("made at W = {width} m, not {} um", WIDTH)));
        }

        let mut rows: Vec<(usize, [f64; 10])> = Vec::new();
        for (number, line) in lines {
            if line.is_empty() {
                continue;
            }
            let fields: Vec<&str> = line.split('\t').collect();
            if fields.len() != COLUMNS.len() {
                return Err(fail(number, format!("{} fields, not {}", fields.len(), COLUMNS.len())));
            }
            let mut row = [0.0; 10];
            for (slot, field) in row.iter_mut().zip(&fields) {
                *slot = field
                    .parse::<f64>()
                    .ok()
                    .filter(|value| value.is_finite())
                    .ok_or_else(|| fail(number, format!("garbled number '{field}'")))?;
            }
            if !(row[4] > 0.0) {
                return Err(fail(number, format!("drain current {} is not positive", row[4])));
            }
            rows.push((number, row));
        }
        if rows.is_empty() {
            return Err(Error::io(path, "no data rows; the table is cut short"));
        }

        let axis = |column: usize| {
            let mut values: Vec<f64> = Vec::new();
            for (_, row) in &rows {
                if !values.iter().any(|v| *v == row[column]) {
                    values.push(row[column]);
                }
            }
            values
        };
        let axes = [axis(0), axis(1), axis(2), axis(3)];
        for (column, values) in axes.iter().enumerate() {
            if values.windows(2).any(|pair| pair[1] <= pair[0]) {
                return Err(Error::io(path, format!("column {} does not rise", COLUMNS[column])));
            }
        }
        let expected: usize = axes.iter().map(|a| a.len()).product();
        if rows.len() != expected {
            return Err(Error::io(
                path,
                format!(
                    "{} data rows for a grid of {expected}; the table is cut short or has gaps",
                    rows.len()
                ),
            ));
        }
        let mut values = Vec::with_capacity(rows.len());
        let mut row_index = 0;
        for l in &axes[0] {
            for d in &axes[1] {
                for b in &axes[2] {
                    for g in &axes[3] {
                        let (number, row) = &rows[row_index];
                        if [row[0], row[1], row[2], row[3]] != [*l, *d, *b, *g] {
                            return Err(fail(*number, "row out of the grid's order".into()));
                        }
                        values.push([row[4], row[5], row[6], row[7], row[8], row[9]]);
                        row_index += 1;
                    }
                }
            }
        }
        Table::new(device, &corner, temp, axes, values, path.to_path_buf())
    }

    // LOOKUP
    /// Every quantity at a bias. On each grid curve around the bias (log L,
    /// Vds, Vsb) the given quantity fixes a point, interpolated in Vgs, and
    /// the points are blended: drain current and gds in log, the rest linear. Blending
    /// at fixed gm/ID or density rather than fixed Vgs keeps the body
    /// effect's Vth shift out of the current. A bias or a given value
    /// outside the table is an error and is never extrapolated.
    pub fn lookup(&self, bias: &Bias, given: Given) -> Result<Point> {
        let lengths = bracket(&self.lengths, bias.l, f64::ln)
            .map_err(|range| self.outside("L", bias.l * 1e6, range.map(|v| v * 1e6), "um"))?;
        let drains =
            bracket(&self.drains, bias.vds, |v| v).map_err(|range| self.outside("Vds", bias.vds, range, "V"))?;
        let bulks = bracket(&self.bulks, bias.vsb, |v| v).map_err(|range| self.outside("Vsb", bias.vsb, range, "V"))?;
        let mut sum = [0.0; 7];
        for (l, wl) in &lengths {
            for (d, wd) in &drains {
                for (b, wb) in &bulks {
                    let weight = wl * wd * wb;
                    if weight == 0.0 {
                        continue;
                    }
                    let start = self.index(*l, *d, *b, 0);
                    let curve = &self.values[start..start + self.gates.len()];
                    let point = self.on_curve(curve, given)?;
                    let mut values = [point.vgs, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0];
                    values[1..].copy_from_slice(&logs(point.values()));
                    for (total, value) in sum.iter_mut().zip(values) {
                        *total += weight * value;
                    }
                }
            }
        }
        let mut values = [0.0; 6];
        values.copy_from_slice(&sum[1..]);
        Ok(Point::from_values(sum[0], &exps(values)))
    }

    /// The point on one grid curve where the given quantity holds.
    fn on_curve(&self, curve: &[[f64; 6]], given: Given) -> Result<Point> {
        let vgs = match given {
            Given::Vgs(vgs) => vgs,
            Given::GmId(target) => self.gate_at_gm_id(curve, target)?,
            Given::Density(target) => self.gate_at_density(curve, target)?,
        };
        let weights = bracket(&self.gates, vgs, |v| v).map_err(|range| self.outside("Vgs", vgs, range, "V"))?;
        let mut values = [0.0; 6];
        for (index, weight) in weights {
            for (slot, value) in values.iter_mut().zip(logs(curve[index])) {
                *slot += weight * value;
            }
        }
        Ok(Point::from_values(vgs, &exps(values)))
    }

    /// The gate voltage on the strong-inversion side of the gm/ID peak.
    fn gate_at_gm_id(&self, curve: &[[f64; 6]], target: f64) -> Result<f64> {
        let last = curve.len() - 1;
        if curve[last][1] > target {
            return Err(Error::Design(format!(
                "{}: gm/ID of {target} 1/V lies below the table, whose least is {:.3} at Vgs = {} V",
                self.source.display(),
                curve[last][1],
                self.gates[last]
            )));
        }
        for i in (0..last).rev() {
            let (high, low) = (curve[i][1], curve[i + 1][1]);
            if high >= target {
                let t = (high - target) / (high - low);
                return Ok(self.gates[i] + t * (self.gates[i + 1] - self.gates[i]));
            }
        }
        let peak = curve.iter().map(|values| values[1]).fold(f64::MIN, f64::max);
        Err(Error::Design(format!(
            "{}: gm/ID of {target} 1/V lies above the table, whose greatest is {peak:.3}",
            self.source.display()
        )))
    }

    /// The gate voltage of a drain current per width, in log current.
    fn gate_at_density(&self, curve: &[[f64; 6]], target: f64) -> Result<f64> {
        let (first, last) = (curve[0][0], curve[curve.len() - 1][0]);
        if !(target >= first && target <= last) {
            return Err(Error::Design(format!(
                "{}: drain current of {target:e} A/m lies outside the table ({first:e} to {last:e} A/m)",
                self.source.display()
            )));
        }
        let wanted = target.ln();
        for i in 0..curve.len() - 1 {
            let (low, high) = (curve[i][0].ln(), curve[i + 1][0].ln());
            if wanted <= high && high > low {
                let t = ((wanted - low) / (high - low)).max(0.0);
                return Ok(self.gates[i] + t * (self.gates[i + 1] - self.gates[i]));
            }
        }
        Err(Error::Design(format!(
            "{}: drain current does not rise with Vgs, so {target:e} A/m has no gate voltage",
            self.source.display()
        )))
    }

    fn outside(&self, name: &str, value: f64, range: [f64; 2], unit: &str) -> Error {
        Error::Design(format!(
            "{}: {name} = {value} {unit} lies outside the table ({} to {} {unit})",
            self.source.display(),
            range[0],
            range[1]
        ))
    }
}

/// Drain current and drain conductance are interpolated in log, since both
/// move by decades over the grid.
const LOG_QUANTITIES: [usize; 2] = [0, 2];

fn logs(mut values: [f64; 6]) -> [f64; 6] {
    for i in LOG_QUANTITIES {
        values[i] = values[i].ln();
    }
    values
}

fn exps(mut values: [f64; 6]) -> [f64; 6] {
    for i in LOG_QUANTITIES {
        values[i] = values[i].exp();
    }
    values
}

/// The two grid points around `value` with their weights, interpolating in
/// `scale(value)`. A value past either end gives the axis's range back.
fn bracket(axis: &[f64], value: f64, scale: fn(f64) -> f64) -> std::result::Result<[(usize, f64); 2], [f64; 2]> {
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    let tolerance = 1e-9 * first.abs().max(last.abs()).max(1e-12);
    if !(value >= first - tolerance && value <= last + tolerance) {
        return Err([first, last]);
    }
    if axis.len() == 1 {
        return Ok([(0, 1.0), (0, 0.0)]);
    }
    let upper = axis
        .iter()
        .position(|&v| v >= value - tolerance)
        .unwrap_or(axis.len() - 1)
        .max(1);
    let lower = upper - 1;
    let (a, b) = (scale(axis[lower]), scale(axis[upper]));
    let t = ((scale(value.clamp(first, last)) - a) / (b - a)).clamp(0.0, 1.0);
    Ok([(lower, 1.0 - t), (upper, t)])
}

/// Tables read once from a folder, by device, corner and temperature.
pub struct Tables {
    folder: PathBuf,
    loaded: BTreeMap<(Device, String, i32), Table>,
}

impl Tables {
    pub fn new(folder: &Path) -> Tables {
        Tables {
            folder: folder.to_path_buf(),
            loaded: BTreeMap::new(),
        }
    }

    pub fn table(&mut self, device: Device, corner: &str, temp: i32) -> Result<&Table> {
        let key = (device, corner.to_string(), temp);
        if !self.loaded.contains_key(&key) {
            let path = table_path(&self.folder, device, corner, temp);
            let table = Table::load(&path)?;
            if table.device != device || table.corner != corner || table.temp != temp {
                return Err(Error::io(
                    &path,
                    format!("holds {} at {} and {} C", table.device, table.corner, table.temp),
                ));
            }
            self.loaded.insert(key.clone(), table);
        }
        Ok(&self.loaded[&key])
    }

    pub fn lookup(&mut self, device: Device, corner: &str, temp: i32, bias: &Bias, given: Given) -> Result<Point> {
        self.table(device, corner, temp)?.lookup(bias, given)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // A made-up square-law table, so that interpolation has a known answer.
    fn square_law() -> Table {
        let lengths = vec![0.5e-6, 1e-6];
        let drains = vec![0.3, 0.9];
        let bulks = vec![0.0, 0.3];
        let gates: Vec<f64> = (40..=100).map(|i| i as f64 * 0.01).collect();
        let mut values = Vec::new();
        for l in &lengths {
            for d in &drains {
                for b in &bulks {
                    for g in &gates {
                        let vov = (g - 0.4 - 0.1 * b) + 0.05;
                        let id = 1e-6 / (l * 1e6) * vov * vov * (1.0 + 0.1 * d);
                        values.push([id, 2.0 / vov, 0.1, 0.4 + 0.1 * b, vov, 1e-9 * l * 1e6]);
                    }
                }
            }
        }
        Table::new(
            Device::Nfet,
            "tt",
            27,
            [lengths, drains, bulks, gates],
            values,
            "square.tsv".into(),
        )
        .unwrap()
    }

    fn bias(l: f64, vds: f64, vsb: f64) -> Bias {
        Bias { l: l * 1e-6, vds, vsb }
    }

    #[test]
    fn grid_point_comes_back_exactly() {
        let point = square_law().lookup(&bias(1.0, 0.3, 0.0), Given::Vgs(0.6)).unwrap();
        assert!((point.gm_id - 2.0 / 0.25).abs() < 1e-9);
        assert!((point.id_w - 1e-6 * 0.0625 * 1.03).abs() < 1e-15);
    }

    #[test]
    fn between_lengths_current_follows_one_over_l() {
        let point = square_law()
            .lookup(&bias(0.7071068, 0.3, 0.0), Given::Vgs(0.6))
            .unwrap();
        let expected = 1e-6 / 0.7071068 * 0.0625 * 1.03;
        assert!((point.id_w / expected - 1.0).abs() < 1e-6, "{}", point.id_w);
    }

    #[test]
    fn gm_id_and_density_give_the_same_gate() {
        let table = square_law();
        let by_gm_id = table.lookup(&bias(1.0, 0.6, 0.15), Given::GmId(10.0)).unwrap();
        let by_density = table
            .lookup(&bias(1.0, 0.6, 0.15), Given::Density(by_gm_id.id_w))
            .unwrap();
        assert!((by_gm_id.vgs - by_density.vgs).abs() < 1e-3);
        // both Vsb curves reach gm/ID = 10 at Vdsat = 0.2 V, with Vth 30 mV apart
        assert!((by_gm_id.vdsat - 0.2).abs() < 1e-3, "{}", by_gm_id.vdsat);
        assert!((by_gm_id.vgs - 0.565).abs() < 1e-3, "{}", by_gm_id.vgs);
    }

    #[test]
    fn each_edge_holds_just_inside_and_fails_just_past() {
        let table = square_law();
        let cases = [
            (bias(0.5001, 0.3, 0.0), Given::Vgs(0.5), bias(0.4999, 0.3, 0.0)),
            (bias(0.9999, 0.3, 0.0), Given::Vgs(0.5), bias(1.0001, 0.3, 0.0)),
            (bias(1.0, 0.3001, 0.0), Given::Vgs(0.5), bias(1.0, 0.2999, 0.0)),
            (bias(1.0, 0.8999, 0.0), Given::Vgs(0.5), bias(1.0, 0.9001, 0.0)),
            (bias(1.0, 0.3, 0.0001), Given::Vgs(0.5), bias(1.0, 0.3, -0.0001)),
            (bias(1.0, 0.3, 0.2999), Given::Vgs(0.5), bias(1.0, 0.3, 0.3001)),
        ];
        for (inside, given, past) in cases {
            assert!(table.lookup(&inside, given).is_ok(), "{inside:?}");
            let error = table.lookup(&past, given).unwrap_err().to_string();
            assert!(error.contains("outside the table"), "{error}");
        }
        let at = bias(1.0, 0.3, 0.0);
        assert!(table.lookup(&at, Given::Vgs(0.4001)).is_ok());
        assert!(table.lookup(&at, Given::Vgs(0.3999)).is_err());
        assert!(table.lookup(&at, Given::Vgs(0.9999)).is_ok());
        assert!(table.lookup(&at, Given::Vgs(1.0001)).is_err());
    }

    #[test]
    fn gm_id_past_either_end_fails() {
        let table = square_law();
        let at = bias(1.0, 0.3, 0.0);
        // gm/ID runs from 2/0.05 = 40 at Vgs = 0.4 V down to 2/0.65 at 1 V
        assert!(table.lookup(&at, Given::GmId(39.9)).is_ok());
        assert!(table.lookup(&at, Given::GmId(3.1)).is_ok());
        assert!(table
            .lookup(&at, Given::GmId(40.1))
            .unwrap_err()
            .to_string()
            .contains("above the table"));
        assert!(table
            .lookup(&at, Given::GmId(3.0))
            .unwrap_err()
            .to_string()
            .contains("below the table"));
    }

    #[test]
    fn table_text_reads_back() {
        let table = square_law();
        let text = table.to_text();
        let read = Table::parse(&text, Path::new("again.tsv")).unwrap();
        let at = bias(0.8, 0.5, 0.1);
        let a = table.lookup(&at, Given::Vgs(0.55)).unwrap();
        let b = read.lookup(&at, Given::Vgs(0.55)).unwrap();
        for (x, y) in a.values().iter().zip(b.values()) {
            assert!((x / y - 1.0).abs() < 1e-6);
        }
    }

    #[test]
    fn cut_table_names_its_file() {
        let text = square_law().to_text();
        let cut: String = text.lines().take(200).map(|l| format!("{l}\n")).collect();
        let error = Table::parse(&cut, Path::new("cut.tsv")).unwrap_err().to_string();
        assert!(error.contains("cut.tsv") && error.contains("cut short"), "{error}");
    }

    #[test]
    fn garbled_number_names_its_file_and_line() {
        let text = square_law().to_text().replacen("\t2.000000e", "\t2.0x0000e", 1);
        let error = Table::parse(&text, Path::new("garbled.tsv")).unwrap_err().to_string();
        assert!(
            error.contains("garbled.tsv") && error.contains("garbled number"),
            "{error}"
        );
    }

    #[test]
    fn missing_file_is_named() {
        let error = Table::load(Path::new("/nonexistent/nfet_01v8/tt_27.tsv"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("/nonexistent/nfet_01v8/tt_27.tsv"), "{error}");
    }

    #[test]
    fn unknown_device_fails() {
        assert!(Device::parse("nokit_nfet").is_err());
        assert_eq!(Device::parse("sky130_fd_pr__pfet_01v8").unwrap(), Device::Pfet);
    }
}
