use std::collections::{BTreeSet, VecDeque};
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
/// neighbour's length at both ends. A GDS that can't be read is an error.
pub fn check(path: &Path, cell: &str) -> Result<Report> {
    let library = inspect::load(path)?;
    let top = inspect::find(&library, cell)?;
    if transistor(top)?.is_some() {
        return Err(Error::Layout(format!("{cell}: a gate is drawn in the top cell itself")));
    }
    let mut placed = Vec::new();
    let mut shapes: Vec<(Layer, Rect)> = own_shapes(top)?;
    for reference in inspect::placed(&library, top)? {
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
    Ok(Report {
        cell: cell.into(),
        transistors: placed.len(),
        rows: rows.len(),
        faults,
    })
}

fn is_dummy(device: &Placed) -> bool {
    device.instance.starts_with("dummy")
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
        let group = Group {
            name: "n".into(),
            polarity,
            body: "vss".into(),
            rows: vec![vec![device("a", 0.5), device("b", 1.0)]],
        };
        let mut drawn = group::draw("sample", &group).unwrap();
        drawn.cell.name = "sample".into();
        let mut library = Library { cells: drawn.subcells };
        library.cells.push(drawn.cell);
        library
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
            assert_eq!((report.transistors, report.rows), (4, 1));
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
