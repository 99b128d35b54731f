use std::collections::{BTreeMap, BTreeSet};

use super::group::{self, Group};
use super::mim;
use super::mos::Polarity;
use super::resistor::{self, Segment};
use super::row::RowDevice;
use super::{Cell, Library, Placement, Rect};
use crate::circuit::{Circuit, Part};
use crate::device::{CapMimM3, Device};
use crate::dpccii::HALVES;
use crate::error::{Error, Result};
use crate::pdk::{self, rule};

/// A group of a cell by instance names, its rows from the bottom up. A
/// group of units draws each named device as `units` equal parts, one for
/// each time the rows name it, placed as `{instance}_unit{k}`.
#[derive(Clone, Debug)]
pub struct GroupPlan {
    pub name: String,
    pub polarity: Polarity,
    pub body: String,
    pub rows: Vec<Vec<String>>,
    pub units: u32,
}

impl GroupPlan {
    fn new(name: &str, polarity: Polarity, body: &str, rows: &[&[&str]]) -> Self {
        GroupPlan {
            name: name.into(),
            polarity,
            body: body.into(),
            rows: rows
                .iter()
                .map(|row| row.iter().map(|i| i.to_string()).collect())
                .collect(),
            units: 1,
        }
    }

    /// NMOS in a p-tap ring on vss.
    pub fn nmos(name: &str, rows: &[&[&str]]) -> Self {
        Self::new(name, Polarity::N, "vss", rows)
    }

    /// PMOS in the n-well of `body` with its n-tap ring.
    pub fn pmos(name: &str, body: &str, rows: &[&[&str]]) -> Self {
        Self::new(name, Polarity::P, body, rows)
    }

    /// A matched PMOS pair common-centroid in the n-well of `body`: four
    /// units of each, A B B A with B A A B above it.
    pub fn pmos_pair(name: &str, body: &str, a: &str, b: &str) -> Self {
        let mut plan = Self::new(name, Polarity::P, body, &[&[a, b, b, a], &[b, a, a, b]]);
        plan.units = 4;
        plan
    }
}

/// Rows of a group from atoms of one or more devices that should stand
/// side by side. Each row is at most as wide as the widest device. An
/// atom that fits goes on in the current row or starts the next one, and
/// one wider than that is split, a device each, into rows one above the other.
pub fn packed_rows(circuit: &Circuit, atoms: &[&[&str]]) -> Result<Vec<Vec<String>>> {
    let width = |instance: &str| -> Result<f64> {
        let mos = circuit
            .instance(instance)
            .and_then(|i| match &i.part {
                Part::Device(device) => device.mos().copied(),
                _ => None,
            })
            .ok_or_else(|| Error::Layout(format!("{}: no transistor {instance} to place", circuit.name)))?;
        let strip = rule::SOURCE_DRAIN as f64 / pdk::DBU_PER_UM as f64;
        let gap = super::row::DIFFUSION_GAP as f64 / pdk::DBU_PER_UM as f64;
        Ok(mos.fingers as f64 * mos.l + (mos.fingers + 1) as f64 * strip + gap)
    };
    let mut widest: f64 = 0.0;
    for atom in atoms {
        for instance in *atom {
            widest = widest.max(width(instance)?);
        }
    }
    let mut rows: Vec<Vec<String>> = Vec::new();
    let mut used = f64::INFINITY;
    for atom in atoms {
        let atom_width: f64 = atom.iter().map(|i| width(i)).sum::<Result<f64>>()?;
        if atom_width <= widest + 1e-9 {
            if used + atom_width > widest + 1e-9 {
                rows.push(Vec::new());
                used = 0.0;
            }
            rows.last_mut().unwrap().extend(atom.iter().map(|i| i.to_string()));
            used += atom_width;
            continue;
        }
        for instance in *atom {
            let w = width(instance)?;
            if used + w > widest + 1e-9 {
                rows.push(Vec::new());
                used = 0.0;
            }
            rows.last_mut().unwrap().push(instance.to_string());
            used += w;
        }
    }
    Ok(rows)
}

/// One part of a floorplan, stacked from the bottom.
#[derive(Clone, Debug)]
pub enum Plan {
    Group(GroupPlan),
    /// Resistors side by side, each a single instance or the segments
    /// `{name}_{k}` of a chain.
    Resistors {
        name: String,
        chains: Vec<String>,
    },
    /// MIM capacitors over the part's groups.
    Capacitors(Vec<String>),
}

impl Plan {
    pub fn resistors(name: &str, chains: &[&str]) -> Self {
        Plan::Resistors {
            name: name.into(),
            chains: chains.iter().map(|c| c.to_string()).collect(),
        }
    }

    pub fn capacitors(instances: &[&str]) -> Self {
        Plan::Capacitors(instances.iter().map(|c| c.to_string()).collect())
    }
}

const GROUP_SPACE: i32 = 1500;
const BANK_SPACE: i32 = 1000;
/// Metal 3 column of a net, and the pitch of the columns.
pub const COLUMN: i32 = 400;
const COLUMN_PITCH: i32 = COLUMN + 400;
const SHORTEST_COLUMN: i32 = 700;
/// Metal 2 landing of a via2, with the end enclosure on every side.
const PAD: i32 = rule::VIA2 + 2 * rule::MET2_ENCLOSE_VIA2_END;
/// From the last column to a capacitor's landing, and between capacitors.
const CAPACITOR_SPACE: i32 = 2000;

// PARTS
/// Parts stacked from the bottom, left-aligned, with the metal 2 track of
/// each net not yet drawn.
struct Stacked {
    cell: Cell,
    subcells: Vec<Cell>,
    tracks: Vec<(String, Rect)>,
    extent: Rect,
}

/// How often each instance is placed, against how often it must be.
#[derive(Default)]
struct Tally {
    placed: BTreeMap<String, u32>,
    expected: BTreeMap<String, u32>,
}

impl Tally {
    fn place(&mut self, instance: &str, times: u32) {
        *self.placed.entry(instance.into()).or_default() += 1;
        let expected = self.expected.entry(instance.into()).or_default();
        *expected = (*expected).max(times);
    }

    /// Every instance of the circuit placed as often as its plan asks, and
    /// no unit placed by two plans.
    fn check(&self, circuit: &Circuit) -> Result<()> {
        let name = &circuit.name;
        for instance in &circuit.instances {
            let placed = self.placed.get(&instance.name).copied().unwrap_or(0);
            let expected = self.expected.get(&instance.name).copied().unwrap_or(1);
            match placed {
                0 => return Err(Error::Layout(format!("{name}: {} is not placed", instance.name))),
                n if n == expected => {}
                _ => return Err(Error::Layout(format!("{name}: {} is placed twice", instance.name))),
            }
        }
        Ok(())
    }
}

fn add_subcells(into: &mut Vec<Cell>, cells: Vec<Cell>) {
    for cell in cells {
        if !into.iter().any(|c| c.name == cell.name) {
            into.push(cell);
        }
    }
}

fn stack(circuit: &Circuit, plans: &[Plan], tally: &mut Tally) -> Result<Option<Stacked>> {
    let name = circuit.name.as_str();
    let mut cell = Cell::new(name);
    let mut subcells: Vec<Cell> = Vec::new();
    let mut tracks: Vec<(String, Rect)> = Vec::new();
    let mut extent: Option<Rect> = None;
    for plan in plans {
        let (mut part, parts, part_tracks, outer) = match plan {
            Plan::Group(plan) => {
                let drawn = group::draw(name, &group_of(circuit, plan, tally)?)?;
                (drawn.cell, drawn.subcells, drawn.tracks, drawn.outer)
            }
            Plan::Resistors { name: block, chains } => {
                let drawn = resistor::draw_block(name, block, &segments_of(circuit, chains, tally)?)?;
                (drawn.cell, drawn.subcells, drawn.tracks, drawn.outer)
            }
            Plan::Capacitors(_) => continue,
        };
        let top = extent.map_or(0, |e| e.y1 + GROUP_SPACE);
        let (dx, dy) = (-outer.x0, top - outer.y0);
        part.shift(dx, dy);
        cell.shapes.extend(part.shapes);
        cell.placements.extend(part.placements);
        add_subcells(&mut subcells, parts);
        tracks.extend(part_tracks.into_iter().map(|(net, t)| (net, t.moved(dx, dy))));
        let outer = outer.moved(dx, dy);
        extent = Some(extent.map_or(outer, |e| e.union(&outer)));
    }
    Ok(extent.map(|extent| Stacked {
        cell,
        subcells,
        tracks,
        extent,
    }))
}

fn group_of(circuit: &Circuit, plan: &GroupPlan, tally: &mut Tally) -> Result<Group> {
    let mut rows = Vec::new();
    let mut count: BTreeMap<&str, u32> = BTreeMap::new();
    for instances in &plan.rows {
        let mut row = Vec::new();
        for instance in instances {
            let mut device = row_device(circuit, instance, plan.polarity, &plan.body)?;
            if plan.units > 1 {
                let k = count.entry(instance).or_default();
                device = unit_of(&circuit.name, device, plan.units, *k)?;
                *k += 1;
            }
            tally.place(instance, plan.units);
            row.push(device);
        }
        rows.push(row);
    }
    Ok(Group {
        name: plan.name.clone(),
        polarity: plan.polarity,
        body: plan.body.clone(),
        rows,
    })
}

/// Unit `k` of `units` equal parts of a device, each with its share of the fingers.
fn unit_of(cell: &str, device: RowDevice, units: u32, k: u32) -> Result<RowDevice> {
    let mos = device.mos;
    if mos.fingers % units != 0 {
        return Err(Error::Layout(format!(
            "{cell}: {} has {} fingers, which do not split into {units} units",
            device.instance, mos.fingers
        )));
    }
    let fingers = mos.fingers / units;
    Ok(RowDevice {
        instance: format!("{}_unit{k}", device.instance),
        mos: crate::device::Mos {
            w: mos.finger_w() * fingers as f64,
            fingers,
            ..mos
        },
        ..device
    })
}

/// The segments of each chain: the instance of that name, or else the
/// instances `{name}_0`, `{name}_1` and on.
fn segments_of(circuit: &Circuit, chains: &[String], tally: &mut Tally) -> Result<Vec<Segment>> {
    let name = &circuit.name;
    let mut segments = Vec::new();
    for chain in chains {
        let mut instances: Vec<String> = Vec::new();
        if circuit.instance(chain).is_some() {
            instances.push(chain.clone());
        } else {
            while circuit.instance(&format!("{chain}_{}", instances.len())).is_some() {
                instances.push(format!("{chain}_{}", instances.len()));
            }
        }
        if instances.is_empty() {
            return Err(Error::Layout(format!("{name}: no resistor {chain} to place")));
        }
        for instance in instances {
            let found = circuit.instance(&instance).expect("found above");
            let device = match found.part {
                Part::Device(device @ (Device::ResHighPo(_) | Device::ResXhighPo(_))) => device,
                _ => return Err(Error::Layout(format!("{name}: {instance} is not a poly resistor"))),
            };
            if found.nets[2] != "vss" {
                return Err(Error::Layout(format!(
                    "{name}: {instance} has its body on {}, but a resistor sits on the substrate at vss",
                    found.nets[2]
                )));
            }
            tally.place(&instance, 1);
            segments.push(Segment {
                instance,
                device,
                nets: [found.nets[0].clone(), found.nets[1].clone()],
            });
        }
    }
    Ok(segments)
}

fn capacitor<'a>(circuit: &'a Circuit, instance: &str) -> Result<(CapMimM3, &'a str, &'a str)> {
    match circuit.instance(instance) {
        Some(found) => match &found.part {
            Part::Device(Device::CapMimM3(cap)) => Ok((*cap, &found.nets[0], &found.nets[1])),
            _ => Err(Error::Layout(format!(
                "{}: {instance} is not a MIM capacitor",
                circuit.name
            ))),
        },
        None => Err(Error::Layout(format!(
            "{}: no capacitor {instance} to place",
            circuit.name
        ))),
    }
}

// BANK
/// Metal 3 columns to the right of `left`, one for each net of `first`
/// and then for each net that two tracks or a capacitor share.
struct Bank {
    columns: Vec<String>,
    x: BTreeMap<String, i32>,
    right: i32,
}

impl Bank {
    fn new(left: i32, first: &[String], tracks: &[(String, Rect)], capacitor_nets: &[&str]) -> Bank {
        let mut columns: Vec<String> = first.to_vec();
        for (net, _) in tracks {
            let shared = tracks.iter().filter(|(other, _)| other == net).count() > 1;
            if shared && !columns.contains(net) {
                columns.push(net.clone());
            }
        }
        for net in capacitor_nets {
            if !columns.iter().any(|c| c == net) {
                columns.push(net.to_string());
            }
        }
        let x = columns
            .iter()
            .enumerate()
            .map(|(k, net)| (net.clone(), left + COLUMN / 2 + k as i32 * COLUMN_PITCH))
            .collect();
        let right = left + (columns.len() as i32 - 1) * COLUMN_PITCH + COLUMN;
        Bank { columns, x, right }
    }
}

/// Draws each track on metal 2 on to its net's column, with a via2 there,
/// and notes where it lands. A track of a net without a column stays as it is.
fn route(cell: &mut Cell, tracks: &[(String, Rect)], bank: &Bank, landings: &mut BTreeMap<String, Vec<i32>>) {
    for (net, track) in tracks {
        let Some(&x) = bank.x.get(net) else {
            cell.add(pdk::MET2, *track);
            continue;
        };
        let y = track.centre_y();
        cell.add(
            pdk::MET2,
            Rect::new(track.x0.min(x - PAD / 2), track.y0, track.x1.max(x + PAD / 2), track.y1),
        );
        cell.add(pdk::MET2, Rect::centred(x, y, PAD, PAD));
        cell.add(pdk::VIA2, Rect::centred(x, y, rule::VIA2, rule::VIA2));
        landings.entry(net.clone()).or_default().push(y);
    }
}

/// Draws each column, a port's over the whole `extent` as its pin and any
/// other from its lowest landing to its highest.
fn draw_columns(
    cell: &mut Cell,
    circuit: &Circuit,
    columns: &[(String, i32)],
    landings: &BTreeMap<String, Vec<i32>>,
    extent: Rect,
) -> Result<()> {
    let name = &circuit.name;
    for (net, x) in columns {
        let x = x - COLUMN / 2;
        let ys = landings
            .get(net)
            .ok_or_else(|| Error::Layout(format!("{name}: net {net} reaches no track or capacitor")))?;
        if circuit.ports.contains(net) {
            cell.pin(net, pdk::MET3, Rect::new(x, extent.y0, x + COLUMN, extent.y1));
        } else {
            let low = ys.iter().min().unwrap() - PAD / 2;
            let high = (ys.iter().max().unwrap() + PAD / 2).max(low + SHORTEST_COLUMN);
            cell.add(pdk::MET3, Rect::new(x, low, x + COLUMN, high));
        }
    }
    Ok(())
}

// CELL OF ONE PART
/// A cell of transistor groups stacked from the bottom, left-aligned, with
/// a bank of metal 3 columns to their right, one for each port and for each
/// net that two tracks or a capacitor share, and the MIM capacitors in a
/// column to the right of the bank. Every track runs on metal 2 to its
/// net's column, the capacitors reach theirs on metal 4, and each port's
/// column spans the cell's height as its pin.
pub fn draw(circuit: &Circuit, plans: &[GroupPlan]) -> Result<Library> {
    let name = circuit.name.as_str();
    let mut tally = Tally::default();
    let parts: Vec<Plan> = plans.iter().cloned().map(Plan::Group).collect();
    let Some(stacked) = stack(circuit, &parts, &mut tally)? else {
        return Err(Error::Layout(format!("{name}: a floorplan needs a group")));
    };
    let mut capacitors = Vec::new();
    for instance in &circuit.instances {
        if let Part::Device(Device::CapMimM3(_)) = &instance.part {
            capacitors.push((instance.name.as_str(), capacitor(circuit, &instance.name)?));
            tally.place(&instance.name, 1);
        }
    }
    tally.check(circuit)?;
    let Stacked {
        mut cell,
        mut subcells,
        tracks,
        extent,
    } = stacked;

    // BANK
    let capacitor_nets: Vec<&str> = capacitors.iter().flat_map(|(_, (_, a, b))| [*a, *b]).collect();
    let bank = Bank::new(extent.x1 + BANK_SPACE, &circuit.ports, &tracks, &capacitor_nets);
    let mut landings: BTreeMap<String, Vec<i32>> = BTreeMap::new();
    route(&mut cell, &tracks, &bank, &mut landings);

    // CAPACITORS
    let mut y = 0;
    for (instance, (cap, top_net, bottom_net)) in &capacitors {
        let cell_name = format!("{name}_mim_w{}_l{}", size(cap.w), size(cap.l));
        let (mim_cell, terminals) = mim::draw(&cell_name, cap)?;
        let extent = Library {
            cells: vec![mim_cell.clone()],
        }
        .bounding_box(&cell_name)?;
        let (dx, dy) = (bank.right + CAPACITOR_SPACE - extent.x0, y - extent.y0);
        cell.placements.push(Placement {
            cell: cell_name.clone(),
            instance: instance.to_string(),
            x: dx,
            y: dy,
        });
        add_subcells(&mut subcells, vec![mim_cell]);
        for (stub, net) in [(terminals.top, top_net), (terminals.bottom, bottom_net)] {
            let stub = stub.moved(dx, dy);
            let x = bank.x[*net];
            cell.add(pdk::MET4, Rect::new(x - mim::WIRE / 2, stub.y0, stub.x0, stub.y1));
            cell.add(pdk::VIA3, Rect::centred(x, stub.centre_y(), rule::VIA3, rule::VIA3));
            landings.entry(net.to_string()).or_default().push(stub.centre_y());
        }
        y += extent.height() + CAPACITOR_SPACE;
    }

    // COLUMNS AND PINS
    let mut library = Library { cells: subcells };
    library.cells.push(cell);
    let extent = library.bounding_box(name)?;
    let mut cell = library.cells.pop().unwrap();
    let columns: Vec<(String, i32)> = bank.columns.iter().map(|net| (net.clone(), bank.x[net])).collect();
    draw_columns(&mut cell, circuit, &columns, &landings, extent)?;
    cell.add(pdk::BOUNDARY, extent);
    cell.shift(-extent.x0, -extent.y0);
    library.cells.push(cell);
    Ok(library)
}

// CELL OF TWO MIRRORED HALVES
/// A half drawn with its bank on the right, columns not yet drawn.
struct Half {
    cell: Cell,
    subcells: Vec<Cell>,
    columns: Vec<(String, i32)>,
    landings: BTreeMap<String, Vec<i32>>,
    bank_right: i32,
}

/// Instances that a list of parts names, chains by their segments.
fn instances_of(circuit: &Circuit, plans: &[Plan]) -> BTreeSet<String> {
    let mut names = BTreeSet::new();
    for plan in plans {
        match plan {
            Plan::Group(group) => names.extend(group.rows.iter().flatten().cloned()),
            Plan::Resistors { chains, .. } => {
                for chain in chains {
                    names.insert(chain.clone());
                    names.extend(
                        circuit
                            .instances
                            .iter()
                            .filter(|i| {
                                i.name.strip_prefix(chain.as_str()).is_some_and(|rest| {
                                    rest.strip_prefix('_').is_some_and(|k| k.parse::<u32>().is_ok())
                                })
                            })
                            .map(|i| i.name.clone()),
                    );
                }
            }
            Plan::Capacitors(instances) => names.extend(instances.iter().cloned()),
        }
    }
    names
}

/// Nets of the parts that are ports of the circuit or reach an instance
/// outside them, in the order of the ports and then of the instances.
fn outer_nets(circuit: &Circuit, inside: &BTreeSet<String>) -> Vec<String> {
    let nets_of = |inner: bool| -> Vec<&String> {
        circuit
            .instances
            .iter()
            .filter(|i| inside.contains(&i.name) == inner)
            .flat_map(|i| i.nets.iter())
            .collect()
    };
    let (own, others) = (nets_of(true), nets_of(false));
    let mut nets: Vec<String> = circuit.ports.iter().filter(|p| own.contains(p)).cloned().collect();
    for net in own {
        if others.contains(&net) && !nets.contains(net) {
            nets.push(net.clone());
        }
    }
    nets
}

fn draw_half(circuit: &Circuit, plans: &[Plan], tally: &mut Tally) -> Result<Half> {
    let name = circuit.name.as_str();
    let Some(Stacked {
        mut cell,
        mut subcells,
        tracks,
        extent,
    }) = stack(circuit, plans, tally)?
    else {
        return Err(Error::Layout(format!("{name}: a half needs a group")));
    };
    let mut capacitors = Vec::new();
    for plan in plans {
        if let Plan::Capacitors(instances) = plan {
            for instance in instances {
                capacitors.push((instance.as_str(), capacitor(circuit, instance)?));
                tally.place(instance, 1);
            }
        }
    }

    // BANK
    let first = outer_nets(circuit, &instances_of(circuit, plans));
    let capacitor_nets: Vec<&str> = capacitors.iter().flat_map(|(_, (_, a, b))| [*a, *b]).collect();
    let bank = Bank::new(extent.x1 + BANK_SPACE, &first, &tracks, &capacitor_nets);
    let mut landings: BTreeMap<String, Vec<i32>> = BTreeMap::new();
    route(&mut cell, &tracks, &bank, &mut landings);

    // CAPACITORS OVER THE GROUPS
    // Each is drawn mirrored, so that its stubs leave to the right, towards the bank.
    let mut top = extent.y1;
    for (instance, (cap, top_net, bottom_net)) in &capacitors {
        let cell_name = format!("{name}_mim_w{}_l{}", size(cap.w), size(cap.l));
        let (mim_cell, terminals) = mim::draw(&cell_name, cap)?;
        let mim_cell = mim_cell.mirrored(&format!("{cell_name}_right"));
        let [top_stub, bottom_stub] = [terminals.top, terminals.bottom].map(|r| r.mirrored());
        let outline = Library {
            cells: vec![mim_cell.clone()],
        }
        .bounding_box(&mim_cell.name)?;
        let (dx, dy) = (extent.x1 + BANK_SPACE - CAPACITOR_SPACE - outline.x1, top - outline.y1);
        cell.placements.push(Placement {
            cell: mim_cell.name.clone(),
            instance: instance.to_string(),
            x: dx,
            y: dy,
        });
        add_subcells(&mut subcells, vec![mim_cell]);
        for (stub, net) in [(top_stub, top_net), (bottom_stub, bottom_net)] {
            let stub = stub.moved(dx, dy);
            let x = bank.x[*net];
            cell.add(pdk::MET4, Rect::new(stub.x1, stub.y0, x + mim::WIRE / 2, stub.y1));
            cell.add(pdk::VIA3, Rect::centred(x, stub.centre_y(), rule::VIA3, rule::VIA3));
            landings.entry(net.to_string()).or_default().push(stub.centre_y());
        }
        top -= outline.height() + CAPACITOR_SPACE;
    }
    let columns = bank.columns.iter().map(|net| (net.clone(), bank.x[net])).collect();
    Ok(Half {
        cell,
        subcells,
        columns,
        landings,
        bank_right: bank.right,
    })
}

/// Room between the banks of the two halves.
const CENTRE_GAP: i32 = 2000;
const STRAP_PITCH: i32 = PAD + 300;

/// A cell of two halves, each drawn from `half(name)` for its suffix, the
/// second the mirror image of the first about the cell's axis, with their
/// banks side by side at the axis. The parts that both halves share stand
/// centred on the axis below them, and their tracks reach the columns of
/// both banks. Every net with a column in both banks is joined below
/// everything by a metal 2 strap.
pub fn draw_mirrored(circuit: &Circuit, half: &dyn Fn(&str) -> Result<Vec<Plan>>, shared: &[Plan]) -> Result<Library> {
    let name = circuit.name.as_str();
    let mut tally = Tally::default();
    let mut halves = Vec::new();
    for suffix in HALVES {
        halves.push(draw_half(circuit, &half(suffix)?, &mut tally)?);
    }
    let centre = stack(circuit, shared, &mut tally)?;
    tally.check(circuit)?;

    // MIRROR
    let mut second = halves.pop().unwrap();
    let first = halves.pop().unwrap();
    let dx = first.bank_right + CENTRE_GAP + second.bank_right;
    let axis = first.bank_right + CENTRE_GAP / 2;
    second.cell = second.cell.mirrored(name);
    second.cell.shift(dx, 0);
    second.subcells = second
        .subcells
        .iter()
        .map(|c| c.mirrored(&format!("{}_mirror", c.name)))
        .collect();
    for placement in &mut second.cell.placements {
        placement.cell = format!("{}_mirror", placement.cell);
    }
    for (_, x) in &mut second.columns {
        *x = dx - *x;
    }

    let mut cell = first.cell;
    cell.shapes.extend(second.cell.shapes);
    cell.placements.extend(second.cell.placements);
    let mut subcells = first.subcells;
    add_subcells(&mut subcells, second.subcells);
    let mut columns = first.columns;
    columns.extend(second.columns);
    let mut landings = first.landings;
    for (net, ys) in second.landings {
        landings.entry(net).or_default().extend(ys);
    }
    let mut library = Library { cells: subcells };
    library.cells.push(cell);
    let halves_extent = library.bounding_box(name)?;
    let mut cell = library.cells.pop().unwrap();
    let column_xs = |net: &str| -> Vec<i32> { columns.iter().filter(|(n, _)| n == net).map(|(_, x)| *x).collect() };

    // SHARED PARTS
    let mut joined: BTreeSet<String> = BTreeSet::new();
    let mut bottom = halves_extent.y0;
    if let Some(shared) = centre {
        let (dx, dy) = (
            axis - shared.extent.centre_x(),
            halves_extent.y0 - GROUP_SPACE - shared.extent.y1,
        );
        let mut part = shared.cell;
        part.shift(dx, dy);
        cell.shapes.extend(part.shapes);
        cell.placements.extend(part.placements);
        library.cells.extend(
            shared
                .subcells
                .into_iter()
                .filter(|c| library.cell(&c.name).is_none())
                .collect::<Vec<_>>(),
        );
        for (net, track) in shared.tracks {
            let track = track.moved(dx, dy);
            let xs = column_xs(&net);
            if xs.is_empty() {
                cell.add(pdk::MET2, track);
                continue;
            }
            let y = track.centre_y();
            let low = xs.iter().min().unwrap() - PAD / 2;
            let high = xs.iter().max().unwrap() + PAD / 2;
            cell.add(
                pdk::MET2,
                Rect::new(track.x0.min(low), track.y0, track.x1.max(high), track.y1),
            );
            for x in xs {
                cell.add(pdk::MET2, Rect::centred(x, y, PAD, PAD));
                cell.add(pdk::VIA2, Rect::centred(x, y, rule::VIA2, rule::VIA2));
                landings.entry(net.clone()).or_default().push(y);
            }
            joined.insert(net);
        }
        bottom = shared.extent.y0 + dy;
    }

    // STRAPS
    let mut y = bottom - GROUP_SPACE - PAD / 2;
    let mut strapped: BTreeSet<&str> = BTreeSet::new();
    for (net, _) in &columns {
        let xs = column_xs(net);
        if xs.len() < 2 || joined.contains(net) || !strapped.insert(net) {
            continue;
        }
        let low = xs.iter().min().unwrap() - PAD / 2;
        let high = xs.iter().max().unwrap() + PAD / 2;
        cell.add(pdk::MET2, Rect::new(low, y - PAD / 2, high, y + PAD / 2));
        for x in xs {
            cell.add(pdk::VIA2, Rect::centred(x, y, rule::VIA2, rule::VIA2));
            landings.entry(net.clone()).or_default().push(y);
        }
        y -= STRAP_PITCH;
    }

    // COLUMNS AND PINS
    library.cells.push(cell);
    let extent = library.bounding_box(name)?;
    let mut cell = library.cells.pop().unwrap();
    draw_columns(&mut cell, circuit, &columns, &landings, extent)?;
    cell.add(pdk::BOUNDARY, extent);
    cell.shift(-extent.x0, -extent.y0);
    library.cells.push(cell);
    Ok(library)
}

fn size(value: f64) -> String {
    crate::device::number(value).replace('.', "p")
}

/// The transistor of `instance`, which must be of the group's polarity
/// and have its body on the group's ring.
pub fn row_device(circuit: &Circuit, instance: &str, polarity: Polarity, body: &str) -> Result<RowDevice> {
    let name = &circuit.name;
    let found = circuit
        .instance(instance)
        .ok_or_else(|| Error::Layout(format!("{name}: no instance {instance} to place")))?;
    let mos = match (&found.part, polarity) {
        (Part::Device(Device::Nfet01v8(fet)), Polarity::N) => fet.0,
        (Part::Device(Device::Pfet01v8(fet)), Polarity::P) => fet.0,
        _ => {
            let kind = match polarity {
                Polarity::N => "nfet_01v8",
                Polarity::P => "pfet_01v8",
            };
            return Err(Error::Layout(format!("{name}: {instance} is not an {kind}")));
        }
    };
    if mos.multiplier != 1 {
        return Err(Error::Layout(format!(
            "{name}: {instance} has a multiplier, which is not drawn as copies yet"
        )));
    }
    if found.nets[3] != body {
        return Err(Error::Layout(format!(
            "{name}: {instance} has its body on {}, not on the ring's {body}",
            found.nets[3]
        )));
    }
    Ok(RowDevice {
        instance: instance.into(),
        mos,
        drain: found.nets[0].clone(),
        gate: found.nets[1].clone(),
        source: found.nets[2].clone(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::{Nfet01v8, Pfet01v8};

    fn inverter() -> Circuit {
        let mut circuit = Circuit::new("cell", &["a", "y", "vdd", "vss"]);
        let n = Device::Nfet01v8(Nfet01v8::new(1.0, 0.15, 1, 1).unwrap());
        let p = Device::Pfet01v8(Pfet01v8::new(2.0, 0.15, 1, 1).unwrap());
        circuit.add_device("n", n, &["y", "a", "vss", "vss"]);
        circuit.add_device("p", p, &["y", "a", "vdd", "vdd"]);
        circuit
    }

    fn plan(n_rows: &[&[&str]], p_rows: &[&[&str]], p_body: &str) -> [GroupPlan; 2] {
        [GroupPlan::nmos("n", n_rows), GroupPlan::pmos("p", p_body, p_rows)]
    }

    #[test]
    fn every_port_is_a_full_height_pin() {
        let library = draw(&inverter(), &plan(&[&["n"]], &[&["p"]], "vdd")).unwrap();
        let top = library.cells.last().unwrap();
        let height = library.bounding_box("cell").unwrap().height();
        for port in ["a", "y", "vdd", "vss"] {
            let pin = top.pins.iter().find(|p| p.net == port).unwrap();
            assert_eq!((pin.layer, pin.rect.height()), (pdk::MET3, height), "{port}");
        }
    }

    #[test]
    fn an_instance_left_out_or_placed_twice_fails() {
        let error = draw(&inverter(), &[GroupPlan::nmos("n", &[&["n"]])])
            .unwrap_err()
            .to_string();
        assert!(error.contains("cell: p is not placed"), "{error}");
        let error = draw(&inverter(), &plan(&[&["n", "n"]], &[&["p"]], "vdd"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("cell: n is placed twice"), "{error}");
        let error = draw(&inverter(), &plan(&[&["n", "m"]], &[&["p"]], "vdd"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("no instance m"), "{error}");
    }

    #[test]
    fn wrong_polarity_or_body_fails() {
        let error = draw(&inverter(), &plan(&[&["p"]], &[&["n"]], "vdd"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("p is not an nfet_01v8"), "{error}");
        let error = draw(&inverter(), &plan(&[&["n"]], &[&["p"]], "tail"))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("p has its body on vdd, not on the ring's tail"),
            "{error}"
        );
    }

    fn pair(fingers: u32) -> Circuit {
        let mut circuit = Circuit::new("cell", &["a", "b", "d", "e", "vdd"]);
        let p = Device::Pfet01v8(Pfet01v8::new(fingers as f64, 0.5, fingers, 1).unwrap());
        circuit.add_device("x", p, &["d", "a", "vdd", "vdd"]);
        circuit.add_device("y", p, &["e", "b", "vdd", "vdd"]);
        circuit
    }

    #[test]
    fn a_pair_is_drawn_as_four_units_of_each() {
        let library = draw(&pair(8), &[GroupPlan::pmos_pair("pair", "vdd", "x", "y")]).unwrap();
        let top = library.cells.last().unwrap();
        for device in ["x", "y"] {
            for k in 0..4 {
                let name = format!("{device}_unit{k}");
                assert_eq!(
                    top.placements.iter().filter(|p| p.instance == name).count(),
                    1,
                    "{name}"
                );
            }
        }
        let error = draw(&pair(6), &[GroupPlan::pmos_pair("pair", "vdd", "x", "y")])
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("x has 6 fingers, which do not split into 4 units"),
            "{error}"
        );
    }

    #[test]
    fn an_atom_wider_than_the_widest_device_is_split() {
        let mut circuit = Circuit::new("cell", &["vss"]);
        for (name, fingers) in [("a", 2), ("b", 2), ("c", 8), ("d", 1)] {
            let n = Device::Nfet01v8(Nfet01v8::new(fingers as f64, 1.0, fingers, 1).unwrap());
            circuit.add_device(name, n, &["vss", "vss", "vss", "vss"]);
        }
        let rows = packed_rows(&circuit, &[&["a", "b"], &["c", "d"]]).unwrap();
        assert_eq!(rows, vec![vec!["a", "b"], vec!["c"], vec!["d"]]);
        let rows = packed_rows(&circuit, &[&["d"], &["a", "b"], &["c"]]).unwrap();
        assert_eq!(rows, vec![vec!["d", "a", "b"], vec!["c"]]);
        assert!(packed_rows(&circuit, &[&["a", "z"]]).is_err());
    }

    #[test]
    fn the_second_half_is_the_mirror_image_of_the_first() {
        let mut circuit = Circuit::new("cell", &["ap", "an", "vss"]);
        let n = Device::Nfet01v8(Nfet01v8::new(2.0, 0.5, 2, 1).unwrap());
        for half in HALVES {
            circuit.add_device(&format!("m_{half}"), n, &[&format!("a{half}"), "vss", "vss", "vss"]);
        }
        let half = |suffix: &str| -> Result<Vec<Plan>> {
            let name = format!("m_{suffix}");
            Ok(vec![Plan::Group(GroupPlan::nmos(&format!("n_{suffix}"), &[&[&name]]))])
        };
        let library = draw_mirrored(&circuit, &half, &[]).unwrap();
        let top = library.cells.last().unwrap();
        let at = |instance: &str| top.placements.iter().find(|p| p.instance == instance).unwrap();
        let (p, n) = (at("m_p"), at("m_n"));
        assert_eq!(p.y, n.y);
        assert_eq!(n.cell, format!("{}_mirror", p.cell));
        let width = library.bounding_box(&n.cell).unwrap().width();
        let axis2 = p.x + n.x;
        assert!(axis2 > 0 && (axis2 - width).abs() < axis2, "{p:?} {n:?}");
        let mirrored = library.cell(&n.cell).unwrap();
        let original = library.cell(&p.cell).unwrap();
        assert_eq!(mirrored.mirrored(&original.name).shapes, original.shapes);
    }
}
