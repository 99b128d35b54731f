use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::path::Path;

use gds21::GdsStruct;

use super::inspect::{self, rectangles, transistor};
use super::Rect;
use crate::error::{Error, Result};
use crate::pdk::{self, Layer};

/// Devices further apart than this along one line belong to two rows.
pub const ROW_BREAK: i32 = 2000;

/// What the check found in one cell: a count of what it read, and a line
/// for each fault, which names the cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Report {
    pub cell: String,
    pub transistors: usize,
    pub rows: usize,
    pub pairs: usize,
    pub faults: Vec<String>,
}

/// A transistor as the top cell places it.
struct Placed {
    instance: String,
    pmos: bool,
    l: i32,
    diffusion: Rect,
}

/// Reads the GDS of a drawn cell and finds every transistor that lies in
/// no closed guard ring of its kind, a p-tap ring for NMOS and an n-tap
/// ring for PMOS, and every row that does not end in a dummy of its
/// neighbour's length at both ends. Devices drawn as units, placed as
/// `{device}_unit{k}`, must stand in common-centroid pairs. A GDS that can't
/// be read is an error.
pub fn check(path: &Path, cell: &str) -> Result<Report> {
    let library = inspect::load(path)?;
    let top = inspect::find(&library, cell)?;
    if transistor(top)?.is_some() {
        return Err(Error::Layout(format!("{cell}: a gate is drawn in the top cell itself")));
    }
    let mut placed = Vec::new();
    let mut shapes: Vec<(Layer, Rect)> = Vec::new();
    let hierarchy = inspect::placed(&library, top)?;
    for block in &hierarchy.blocks {
        for (layer, rect) in own_shapes(block.cell)? {
            shapes.push((layer, rect.moved(block.x, block.y)));
        }
    }
    for reference in hierarchy.devices {
        let moved = |r: Rect| r.moved(reference.x, reference.y);
        for (layer, rect) in own_shapes(reference.cell)? {
            shapes.push((layer, moved(rect)));
        }
        let Some((model, _, l, _)) = transistor(reference.cell)? else {
            continue;
        };
        let diffusion = rectangles(reference.cell, pdk::DIFF)?
            .into_iter()
            .reduce(|a, b| a.union(&b))
            .map(moved)
            .expect("a transistor has diffusion");
        placed.push(Placed {
            instance: reference.instance,
            pmos: model.contains("pfet"),
            l: (l * pdk::DBU_PER_UM as f64).round() as i32,
            diffusion,
        });
    }
    if placed.is_empty() {
        return Err(Error::Layout(format!(
            "{cell}: no transistor is placed in the top cell"
        )));
    }

    let mut faults = Vec::new();

    // GUARD RINGS
    let taps = |implant: Layer| -> Vec<Rect> {
        let implants: Vec<&Rect> = shapes.iter().filter(|(l, _)| *l == implant).map(|(_, r)| r).collect();
        shapes
            .iter()
            .filter(|(l, r)| *l == pdk::TAP && implants.iter().any(|i| i.intersection(r) == Some(*r)))
            .map(|(_, r)| *r)
            .collect()
    };
    let wells: Vec<Rect> = shapes
        .iter()
        .filter(|(l, _)| *l == pdk::NWELL)
        .map(|(_, r)| *r)
        .collect();
    let frame = shapes
        .iter()
        .map(|(_, r)| *r)
        .reduce(|a, b| a.union(&b))
        .unwrap()
        .grow(pdk::DBU_PER_UM);
    let p_rings = Enclosure::new(frame, &taps(pdk::PSDM));
    let n_rings = Enclosure::new(frame, &taps(pdk::NSDM));
    for device in &placed {
        let (rings, kind, model) = if device.pmos {
            (&n_rings, "n-tap", "pfet_01v8")
        } else {
            (&p_rings, "p-tap", "nfet_01v8")
        };
        if !rings.encloses(&device.diffusion) {
            faults.push(format!(
                "{cell}: {} ({model}) lies in no closed {kind} ring",
                device.instance
            ));
        } else if device.pmos
            && !wells
                .iter()
                .any(|w| w.intersection(&device.diffusion) == Some(device.diffusion))
        {
            faults.push(format!("{cell}: {} (pfet_01v8) lies in no n-well", device.instance));
        }
    }

    // ROWS AND DUMMIES
    let rows = rows(&placed);
    for row in &rows {
        let at = row[0].diffusion.y0 as f64 / pdk::DBU_PER_UM as f64;
        let ends = [
            ("left", row[0], row.get(1)),
            ("right", row[row.len() - 1], row.len().checked_sub(2).map(|k| &row[k])),
        ];
        for (side, end, neighbour) in ends {
            if !is_dummy(end) {
                faults.push(format!(
                    "{cell}: the row at y = {at} um has no dummy at its {side} end, where {} stands",
                    end.instance
                ));
            } else if let Some(next) = neighbour.filter(|n| !is_dummy(n)) {
                if next.l != end.l {
                    faults.push(format!(
                        "{cell}: the {side} dummy {} of the row at y = {at} um is not as long as {}",
                        end.instance, next.instance
                    ));
                }
            }
        }
        if row.iter().all(|d| is_dummy(d)) {
            faults.push(format!("{cell}: the row at y = {at} um holds dummies alone"));
        }
    }

    let pairs = common_centroid(cell, &rows, &mut faults);
    Ok(Report {
        cell: cell.into(),
        transistors: placed.len(),
        rows: rows.len(),
        pairs,
        faults,
    })
}

fn is_dummy(device: &Placed) -> bool {
    inspect::leaf(&device.instance).starts_with("dummy")
}

/// Transistors on one line, left to right, split where two stand further
/// than `ROW_BREAK` apart.
fn rows(placed: &[Placed]) -> Vec<Vec<&Placed>> {
    let lines: BTreeSet<i32> = placed.iter().map(|d| d.diffusion.y0).collect();
    let mut rows = Vec::new();
    for y in lines {
        let mut line: Vec<&Placed> = placed.iter().filter(|d| d.diffusion.y0 == y).collect();
        line.sort_by_key(|d| d.diffusion.x0);
        let mut row: Vec<&Placed> = Vec::new();
        for device in line {
            if let Some(last) = row.last() {
                if device.diffusion.x0 - last.diffusion.x1 > ROW_BREAK {
                    rows.push(std::mem::take(&mut row));
                }
            }
            row.push(device);
        }
        rows.push(row);
    }
    rows
}

// COMMON CENTROID
/// The units of one device, each with its number, and the rows that hold them.
struct Units<'a> {
    units: Vec<(u32, &'a Placed)>,
    rows: BTreeSet<usize>,
}

/// The device and unit number of a `{device}_unit{k}` instance.
fn unit_of(instance: &str) -> Option<(&str, u32)> {
    let (device, number) = instance.rsplit_once("_unit")?;
    if device.is_empty() || number.is_empty() || !number.bytes().all(|b| b.is_ascii_digit()) {
        return None;
    }
    Some((device, number.parse().ok()?))
}

/// Pairs each unit device with the one other unit device in its rows and
/// checks that the two stand in two rows, one the mirror of the other with
/// A and B swapped, about one centroid. Returns the number of pairs.
fn common_centroid(cell: &str, rows: &[Vec<&Placed>], faults: &mut Vec<String>) -> usize {
    let mut devices: BTreeMap<&str, Units> = BTreeMap::new();
    for (index, row) in rows.iter().enumerate() {
        for &placed in row.iter().filter(|d| !is_dummy(d)) {
            let Some((name, number)) = unit_of(&placed.instance) else {
                continue;
            };
            let device = devices.entry(name).or_insert_with(|| Units {
                units: Vec::new(),
                rows: BTreeSet::new(),
            });
            device.units.push((number, placed));
            device.rows.insert(index);
        }
    }

    // NUMBERING AND SIZE
    for (name, device) in &devices {
        let mut numbers: Vec<u32> = device.units.iter().map(|(k, _)| *k).collect();
        numbers.sort_unstable();
        if numbers.iter().enumerate().any(|(k, &n)| n != k as u32) {
            let list: Vec<String> = numbers.iter().map(|n| n.to_string()).collect();
            faults.push(format!(
                "{cell}: the units of {name} are numbered {}, not 0 to {}",
                list.join(", "),
                numbers.len() - 1
            ));
        }
        let size = |d: &Placed| (d.diffusion.width(), d.diffusion.height(), d.l);
        let first = size(device.units[0].1);
        if device.units.iter().any(|(_, d)| size(d) != first) {
            faults.push(format!("{cell}: the units of {name} are not all of one size"));
        }
    }

    // PARTNERS
    let partners: BTreeMap<&str, Vec<&str>> = devices
        .iter()
        .map(|(name, device)| {
            let others = devices
                .iter()
                .filter(|(other, units)| other != &name && !units.rows.is_disjoint(&device.rows))
                .map(|(other, _)| *other)
                .collect();
            (*name, others)
        })
        .collect();
    let mut pairs = Vec::new();
    for (name, others) in &partners {
        match others.as_slice() {
            [] => faults.push(format!(
                "{cell}: {name} shares its rows with no other unit device, so it is in no pair"
            )),
            [partner] if partners[partner] == [*name] => {
                if name < partner {
                    pairs.push((*name, *partner));
                }
            }
            // the partner shares its rows with others too and names this device
            [_] => {}
            _ => faults.push(format!(
                "{cell}: {name} shares its rows with {}, not with one unit device",
                others.join(" and ")
            )),
        }
    }
    for &(a, b) in &pairs {
        check_pair(cell, (a, &devices[a]), (b, &devices[b]), rows, faults);
    }
    pairs.len()
}

fn check_pair(cell: &str, a: (&str, &Units), b: (&str, &Units), rows: &[Vec<&Placed>], faults: &mut Vec<String>) {
    let ((a, a_units), (b, b_units)) = (a, b);
    let (a_count, b_count) = (a_units.units.len(), b_units.units.len());
    if a_count != b_count {
        faults.push(format!(
            "{cell}: {a} and {b} have unequal unit counts, {a_count} and {b_count}"
        ));
    }

    // ROW ORDER
    let fault = |what: String| format!("{cell}: {a} and {b} are not common-centroid: {what}");
    let shared: Vec<usize> = a_units.rows.union(&b_units.rows).copied().collect();
    let letters: Vec<String> = shared
        .iter()
        .map(|&r| {
            rows[r]
                .iter()
                .filter_map(|d| match unit_of(&d.instance) {
                    Some((n, _)) if n == a => Some('A'),
                    Some((n, _)) if n == b => Some('B'),
                    _ => None,
                })
                .collect()
        })
        .collect();
    let mirrored = |order: &String| {
        let reversed: String = order.chars().rev().collect();
        let count = |c: char| order.chars().filter(|&x| x == c).count();
        *order == reversed && count('A') == count('B')
    };
    let at = |r: usize| rows[r][0].diffusion.y0 as f64 / pdk::DBU_PER_UM as f64;
    for (&r, order) in shared.iter().zip(&letters) {
        if !mirrored(order) {
            faults.push(fault(format!(
                "the row at y = {} um reads {order}, with A for {a}",
                at(r)
            )));
        }
    }
    if shared.len() != 2 {
        let rows = match shared.len() {
            1 => "one row".to_string(),
            count => format!("{count} rows"),
        };
        faults.push(fault(format!("they stand in {rows}, not two")));
    } else if letters.iter().all(mirrored) {
        let swapped: String = letters[0].chars().map(|c| if c == 'A' { 'B' } else { 'A' }).collect();
        let (lower, upper) = (shared[0], shared[1]);
        if rows[lower][0].diffusion.y0 == rows[upper][0].diffusion.y0 {
            faults.push(fault(format!(
                "their two rows stand side by side at y = {} um",
                at(lower)
            )));
        } else if letters[1] != swapped {
            faults.push(fault(format!(
                "the row at y = {} um reads {} above {}, not {swapped}",
                at(upper),
                letters[1],
                letters[0]
            )));
        }
    }

    // CENTROIDS
    // Sums of twice the diffusion centres are compared across the counts in
    // integers, so that a centroid exactly one grid step off passes.
    let sums = |units: &Units| {
        units.units.iter().fold((0i64, 0i64), |(x, y), (_, d)| {
            (
                x + d.diffusion.x0 as i64 + d.diffusion.x1 as i64,
                y + d.diffusion.y0 as i64 + d.diffusion.y1 as i64,
            )
        })
    };
    let ((a_x, a_y), (b_x, b_y)) = (sums(a_units), sums(b_units));
    let (na, nb) = (a_count as i64, b_count as i64);
    let scale = 2 * na * nb;
    for (axis, a_sum, b_sum) in [("x", a_x, b_x), ("y", a_y, b_y)] {
        let difference = (a_sum * nb - b_sum * na).abs();
        if difference > pdk::MANUFACTURING_GRID as i64 * scale {
            let nm = (difference as f64 / scale as f64).round();
            faults.push(fault(format!(
                "centroids differ by {} um in {axis}",
                nm / pdk::DBU_PER_UM as f64
            )));
        }
    }
}

/// The layers that rings and wells are read from.
fn own_shapes(structure: &GdsStruct) -> Result<Vec<(Layer, Rect)>> {
    let mut shapes = Vec::new();
    for layer in [pdk::TAP, pdk::PSDM, pdk::NSDM, pdk::NWELL] {
        for rect in rectangles(structure, layer)? {
            shapes.push((layer, rect));
        }
    }
    Ok(shapes)
}

// ENCLOSURE
/// The plane cut at every edge of the rings into cells, with those that
/// can be reached from outside the frame without crossing a ring.
struct Enclosure {
    xs: Vec<i32>,
    ys: Vec<i32>,
    reached: Vec<Vec<bool>>,
}

impl Enclosure {
    fn new(frame: Rect, rings: &[Rect]) -> Self {
        let mut xs: Vec<i32> = vec![frame.x0, frame.x1];
        let mut ys: Vec<i32> = vec![frame.y0, frame.y1];
        for r in rings {
            xs.extend([r.x0, r.x1]);
            ys.extend([r.y0, r.y1]);
        }
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let (columns, lines) = (xs.len() - 1, ys.len() - 1);
        // cells lie wholly inside or outside each ring side, so the centre decides
        let blocked = |i: usize, j: usize| {
            let (cx, cy) = (xs[i] as i64 + xs[i + 1] as i64, ys[j] as i64 + ys[j + 1] as i64);
            rings
                .iter()
                .any(|r| 2 * r.x0 as i64 <= cx && cx < 2 * r.x1 as i64 && 2 * r.y0 as i64 <= cy && cy < 2 * r.y1 as i64)
        };
        let mut reached = vec![vec![false; lines]; columns];
        let mut queue = VecDeque::new();
        for i in 0..columns {
            for j in 0..lines {
                let on_frame = i == 0 || j == 0 || i == columns - 1 || j == lines - 1;
                if on_frame && !blocked(i, j) {
                    reached[i][j] = true;
                    queue.push_back((i, j));
                }
            }
        }
        while let Some((i, j)) = queue.pop_front() {
            let mut next = Vec::new();
            if i > 0 {
                next.push((i - 1, j));
            }
            if j > 0 {
                next.push((i, j - 1));
            }
            if i + 1 < columns {
                next.push((i + 1, j));
            }
            if j + 1 < lines {
                next.push((i, j + 1));
            }
            for (a, b) in next {
                if !reached[a][b] && !blocked(a, b) {
                    reached[a][b] = true;
                    queue.push_back((a, b));
                }
            }
        }
        Enclosure { xs, ys, reached }
    }

    /// True when no cell that `area` touches can be reached from outside.
    fn encloses(&self, area: &Rect) -> bool {
        let span = |edges: &[i32], low: i32, high: i32| -> Vec<usize> {
            (0..edges.len() - 1)
                .filter(|&k| edges[k] < high && edges[k + 1] > low)
                .collect()
        };
        let columns = span(&self.xs, area.x0, area.x1);
        let lines = span(&self.ys, area.y0, area.y1);
        !columns.is_empty() && !lines.is_empty() && columns.iter().all(|&i| lines.iter().all(|&j| !self.reached[i][j]))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::Mos;
    use crate::layout::group::{self, Group};
    use crate::layout::mos::Polarity;
    use crate::layout::row::RowDevice;
    use crate::layout::{ring, Library, Placement};

    fn device(instance: &str, l: f64) -> RowDevice {
        RowDevice {
            instance: instance.into(),
            mos: Mos {
                w: 2.0,
                l,
                fingers: 1,
                multiplier: 1,
            },
            drain: "d".into(),
            gate: "g".into(),
            source: "vss".into(),
        }
    }

    /// One NMOS or PMOS group of two devices in its ring, as the floorplan draws it.
    fn sample(polarity: Polarity) -> Library {
        drawn(&Group {
            name: "n".into(),
            polarity,
            body: "vss".into(),
            rows: vec![vec![device("a", 0.5), device("b", 1.0)]],
        })
    }

    fn drawn(group: &Group) -> Library {
        let mut drawn = group::draw("sample", group).unwrap();
        drawn.cell.name = "sample".into();
        let mut library = Library { cells: drawn.subcells };
        library.cells.push(drawn.cell);
        library
    }

    /// An NMOS group whose rows, bottom to top, read as `orders` do: a capital
    /// letter stands for the next unit of `pair_{letter}` and any other for a
    /// device of that name.
    fn units(orders: &[&str]) -> Group {
        let mut counts: BTreeMap<char, u32> = BTreeMap::new();
        let rows = orders
            .iter()
            .map(|order| {
                order
                    .chars()
                    .map(|letter| {
                        if !letter.is_ascii_uppercase() {
                            return device(&letter.to_string(), 0.5);
                        }
                        let count = counts.entry(letter).or_insert(0);
                        let unit = device(&format!("pair_{}_unit{count}", letter.to_ascii_lowercase()), 0.5);
                        *count += 1;
                        unit
                    })
                    .collect()
            })
            .collect();
        Group {
            name: "n".into(),
            polarity: Polarity::N,
            body: "vss".into(),
            rows,
        }
    }

    fn move_placement(library: &mut Library, instance: &str, dx: i32) {
        let placement = top(library)
            .placements
            .iter_mut()
            .find(|p| p.instance == instance)
            .unwrap();
        placement.x += dx;
    }

    fn has(report: &Report, fault: &str) -> bool {
        report
            .faults
            .iter()
            .any(|f| f.starts_with("sample: ") && f.contains(fault))
    }

    fn run(library: &Library, name: &str) -> Result<Report> {
        let path = std::env::temp_dir().join(format!("captune_check_{name}_{}.gds", std::process::id()));
        library.to_gds().save(&path).unwrap();
        let report = check(&path, "sample");
        let _ = std::fs::remove_file(&path);
        report
    }

    fn top(library: &mut Library) -> &mut crate::layout::Cell {
        library.cells.last_mut().unwrap()
    }

    #[test]
    fn closed_rings_and_dummied_rows_pass() {
        for polarity in [Polarity::N, Polarity::P] {
            let report = run(&sample(polarity), "closed").unwrap();
            assert!(report.faults.is_empty(), "{:?}", report.faults);
            assert_eq!((report.transistors, report.rows, report.pairs), (4, 1, 0));
        }
    }

    #[test]
    fn ring_with_a_gap_of_one_tap_pitch_fails() {
        let mut library = sample(Polarity::N);
        let cell = top(&mut library);
        let bottom = cell
            .shapes
            .iter()
            .position(|(layer, rect)| *layer == pdk::TAP && rect.width() > rect.height())
            .unwrap();
        let side = cell.shapes[bottom].1;
        let pitch = pdk::rule::CONTACT + pdk::rule::LICON_SPACE;
        let middle = side.centre_x() / 5 * 5;
        cell.shapes[bottom] = (pdk::TAP, Rect::new(side.x0, side.y0, middle, side.y1));
        cell.shapes
            .push((pdk::TAP, Rect::new(middle + pitch, side.y0, side.x1, side.y1)));
        let report = run(&library, "gap").unwrap();
        assert_eq!(report.faults.len(), 4, "{:?}", report.faults);
        assert!(report.faults[0].contains("sample: dummy_n0_left (nfet_01v8) lies in no closed p-tap ring"));
    }

    #[test]
    fn missing_ring_fails() {
        let mut library = sample(Polarity::P);
        top(&mut library).shapes.retain(|(layer, _)| *layer != pdk::TAP);
        let report = run(&library, "no_ring").unwrap();
        assert!(report
            .faults
            .iter()
            .any(|f| f == "sample: a (pfet_01v8) lies in no closed n-tap ring"));
    }

    #[test]
    fn ring_of_the_other_kind_fails() {
        let mut library = sample(Polarity::P);
        let cell = top(&mut library);
        cell.shapes
            .retain(|(layer, _)| *layer != pdk::TAP && *layer != pdk::NSDM);
        let inner = Rect::new(-5000, -5000, 20000, 20000);
        ring::draw_ptap(cell, inner);
        let report = run(&library, "other_kind").unwrap();
        assert!(report
            .faults
            .iter()
            .any(|f| f.contains("b (pfet_01v8) lies in no closed n-tap ring")));
    }

    #[test]
    fn missing_end_dummy_fails_at_either_end() {
        for (side, gone) in [("left", "dummy_n0_left"), ("right", "dummy_n0_right")] {
            let mut library = sample(Polarity::N);
            top(&mut library).placements.retain(|p| p.instance != gone);
            let report = run(&library, gone).unwrap();
            assert_eq!(report.faults.len(), 1, "{:?}", report.faults);
            assert!(
                report.faults[0].contains(&format!("has no dummy at its {side} end")),
                "{:?}",
                report.faults
            );
        }
    }

    /// A cell that places the sample twice, as the block places its cells.
    fn block(gone: Option<&str>) -> Library {
        let mut library = sample(Polarity::N);
        top(&mut library).name = "inner".into();
        if let Some(gone) = gone {
            top(&mut library).placements.retain(|p| p.instance != gone);
        }
        let mut block = crate::layout::Cell::new("sample");
        for (k, x) in [0, 40_000].into_iter().enumerate() {
            block.placements.push(crate::layout::Placement {
                cell: "inner".into(),
                instance: format!("copy{k}"),
                x,
                y: 0,
            });
        }
        library.cells.push(block);
        library
    }

    #[test]
    fn a_block_is_read_through_the_cells_it_places() {
        let report = run(&block(None), "block").unwrap();
        assert!(report.faults.is_empty(), "{:?}", report.faults);
        assert_eq!((report.transistors, report.rows), (8, 2));
        let report = run(&block(Some("dummy_n0_left")), "block_without_dummy").unwrap();
        assert_eq!(report.faults.len(), 2, "{:?}", report.faults);
        assert!(report.faults[0].contains("where copy0/a stands"), "{:?}", report.faults);
        assert!(report.faults[1].contains("where copy1/a stands"), "{:?}", report.faults);
    }

    #[test]
    fn dummy_of_another_length_fails() {
        let mut library = sample(Polarity::N);
        // the right dummy takes the left one's cell, which is 0.5 um long beside b at 1 um
        let left = top(&mut library)
            .placements
            .iter()
            .find(|p| p.instance == "dummy_n0_left")
            .unwrap()
            .cell
            .clone();
        let right: &mut Placement = top(&mut library)
            .placements
            .iter_mut()
            .find(|p| p.instance == "dummy_n0_right")
            .unwrap();
        right.cell = left;
        let report = run(&library, "dummy_length").unwrap();
        assert_eq!(report.faults.len(), 1, "{:?}", report.faults);
        assert!(
            report.faults[0].contains("right dummy dummy_n0_right"),
            "{:?}",
            report.faults
        );
    }

    #[test]
    fn a_device_past_the_row_break_starts_a_row_of_its_own() {
        for (gap, rows) in [(ROW_BREAK, 1), (ROW_BREAK + 5, 2)] {
            let mut library = sample(Polarity::N);
            let cell = top(&mut library);
            let right = cell
                .placements
                .iter()
                .find(|p| p.instance == "dummy_n0_right")
                .unwrap()
                .clone();
            let width = 2 * pdk::rule::SOURCE_DRAIN + 1000;
            cell.placements.push(Placement {
                instance: "c".into(),
                x: right.x + width + gap,
                ..right
            });
            let report = run(&library, &format!("break_{gap}")).unwrap();
            assert_eq!(report.rows, rows, "{:?}", report.faults);
            assert!(!report.faults.is_empty());
        }
    }

    // COMMON CENTROID
    #[test]
    fn common_centroid_pair_passes_in_either_order() {
        for orders in [["ABBA", "BAAB"], ["BAAB", "ABBA"]] {
            let report = run(&drawn(&units(&orders)), "centroid").unwrap();
            assert!(report.faults.is_empty(), "{orders:?}: {:?}", report.faults);
            assert_eq!((report.transistors, report.rows, report.pairs), (12, 2, 1));
        }
    }

    #[test]
    fn units_out_of_mirror_order_fail() {
        let report = run(&drawn(&units(&["ABAB", "BAAB"])), "abab").unwrap();
        assert_eq!(report.pairs, 1);
        assert!(
            has(
                &report,
                "pair_a and pair_b are not common-centroid: the row at y = 0 um reads ABAB"
            ),
            "{:?}",
            report.faults
        );
    }

    #[test]
    fn rows_in_the_same_order_fail() {
        let report = run(&drawn(&units(&["ABBA", "ABBA"])), "same_order").unwrap();
        assert_eq!(report.faults.len(), 1, "{:?}", report.faults);
        assert!(has(&report, "reads ABBA above ABBA, not BAAB"), "{:?}", report.faults);
    }

    #[test]
    fn pair_in_one_row_or_three_fails() {
        for (orders, rows) in [(&["ABBA"][..], "one row"), (&["ABBA", "BAAB", "ABBA"][..], "3 rows")] {
            let report = run(&drawn(&units(orders)), "row_count").unwrap();
            assert_eq!(report.faults.len(), 1, "{:?}", report.faults);
            assert!(
                has(
                    &report,
                    &format!("pair_a and pair_b are not common-centroid: they stand in {rows}, not two")
                ),
                "{:?}",
                report.faults
            );
        }
    }

    #[test]
    fn rows_side_by_side_fail() {
        let mut library = drawn(&units(&["ABBA", "BAAB"]));
        for placement in top(&mut library).placements.iter_mut().filter(|p| p.y != 0) {
            placement.y = 0;
            placement.x += 100 * ROW_BREAK;
        }
        let report = run(&library, "side_by_side").unwrap();
        assert_eq!(report.rows, 2);
        assert!(
            has(
                &report,
                "pair_a and pair_b are not common-centroid: their two rows stand side by side at y = 0 um"
            ),
            "{:?}",
            report.faults
        );
    }

    #[test]
    fn unit_without_partner_fails() {
        let report = run(&drawn(&units(&["AxA"])), "lone").unwrap();
        assert_eq!(report.pairs, 0);
        assert_eq!(report.faults.len(), 1, "{:?}", report.faults);
        assert!(
            has(&report, "pair_a shares its rows with no other unit device"),
            "{:?}",
            report.faults
        );
    }

    #[test]
    fn unit_with_two_partners_fails() {
        let report = run(&drawn(&units(&["ABBAC", "BAAB"])), "three").unwrap();
        assert_eq!(report.pairs, 0);
        for fault in [
            "pair_a shares its rows with pair_b and pair_c",
            "pair_b shares its rows with pair_a and pair_c",
            "pair_c shares its rows with pair_a and pair_b",
        ] {
            assert!(has(&report, fault), "{fault}: {:?}", report.faults);
        }
    }

    #[test]
    fn unequal_unit_counts_fail_either_way() {
        for (orders, counts) in [(["ABBA", "BAB"], "3 and 4"), (["ABA", "BAAB"], "4 and 3")] {
            let report = run(&drawn(&units(&orders)), "counts").unwrap();
            assert!(
                has(
                    &report,
                    &format!("pair_a and pair_b have unequal unit counts, {counts}")
                ),
                "{:?}",
                report.faults
            );
        }
    }

    #[test]
    fn centroids_one_grid_step_apart_pass_and_further_fail() {
        // a unit moved by four steps moves its device's centroid by one
        for unit in ["pair_a_unit0", "pair_b_unit0"] {
            for (dx, fault) in [(20, None), (24, Some("0.006 um in x")), (40, Some("0.01 um in x"))] {
                let mut library = drawn(&units(&["ABBA", "BAAB"]));
                move_placement(&mut library, unit, dx);
                let report = run(&library, "offset").unwrap();
                match fault {
                    None => assert!(report.faults.is_empty(), "{unit} {dx}: {:?}", report.faults),
                    Some(fault) => {
                        assert_eq!(report.faults.len(), 1, "{unit} {dx}: {:?}", report.faults);
                        assert!(
                            has(
                                &report,
                                &format!("pair_a and pair_b are not common-centroid: centroids differ by {fault}")
                            ),
                            "{:?}",
                            report.faults
                        );
                    }
                }
            }
        }
    }

    #[test]
    fn centroids_apart_in_y_fail_either_way() {
        for orders in [["AAB", "BB"], ["BBA", "AA"]] {
            let report = run(&drawn(&units(&orders)), "offset_y").unwrap();
            assert!(
                report
                    .faults
                    .iter()
                    .any(|f| f.contains("centroids differ by") && f.ends_with(" um in y")),
                "{orders:?}: {:?}",
                report.faults
            );
        }
    }

    #[test]
    fn units_numbered_twice_fail() {
        let mut library = drawn(&units(&["ABBA", "BAAB"]));
        let placement = top(&mut library)
            .placements
            .iter_mut()
            .find(|p| p.instance == "pair_a_unit3")
            .unwrap();
        placement.instance = "pair_a_unit1".into();
        let report = run(&library, "numbering").unwrap();
        assert!(
            has(&report, "the units of pair_a are numbered 0, 1, 1, 2, not 0 to 3"),
            "{:?}",
            report.faults
        );
    }

    #[test]
    fn units_of_unequal_size_fail() {
        let mut group = units(&["ABBA", "BAAB"]);
        group.rows[1][0].mos.l = 1.0;
        let report = run(&drawn(&group), "unit_size").unwrap();
        assert!(
            has(&report, "the units of pair_b are not all of one size"),
            "{:?}",
            report.faults
        );
    }

    #[test]
    fn missing_or_garbled_gds_fails() {
        assert!(check(Path::new("tests/cases/no_such.gds"), "sample").is_err());
        let path = std::env::temp_dir().join(format!("captune_check_garbled_{}.gds", std::process::id()));
        std::fs::write(&path, b"\x00\x06\x00\x02\x02\x58 not a GDS").unwrap();
        let result = check(&path, "sample");
        let _ = std::fs::remove_file(&path);
        assert!(result.is_err());
    }
}
