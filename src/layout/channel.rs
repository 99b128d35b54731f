use std::collections::BTreeMap;

use super::{Cell, Rect};
use crate::error::{Error, Result};
use crate::pdk::{self, rule};

/// A metal 3 run from a cell to its net's track in the channel. Where it
/// meets a metal 3 pin column, it overlaps the column's end. Where it
/// lands on a metal 2 rail or track, it ends in a via2 on a metal 2 pad.
#[derive(Clone, Debug, PartialEq)]
pub struct Drop {
    pub net: String,
    pub x: i32,
    pub y: i32,
    pub landing: bool,
}

/// Width of a drop, the same as a pin column of the cells.
pub const DROP: i32 = 400;
/// Least pitch of two drops of different nets.
pub const DROP_PITCH: i32 = DROP + rule::MET3_SPACE;
const TRACK: i32 = 600;
/// Track of a supply net, which carries the whole block's current.
const SUPPLY_TRACK: i32 = 3000;
const TRACK_SPACE: i32 = 400;
/// From a cell's edge to the nearest track.
pub const CLEARANCE: i32 = 1500;
/// Into a pin column past its end, so that the two overlap.
const OVERLAP: i32 = 500;
/// Metal 2 under a via2: the end enclosure along, and 40 nm across.
const PAD_ALONG: i32 = rule::VIA2 + 2 * rule::MET2_ENCLOSE_VIA2_END;
const PAD_ACROSS: i32 = rule::VIA2 + 2 * 40;
/// Length of a port's pin at the channel's left end.
const PIN_LENGTH: i32 = 2000;

/// Tracks of a channel, one for each net, laid downwards from its top.
pub struct Channel {
    pub tracks: Vec<(String, i32, i32)>,
    pub top: i32,
    pub bottom: i32,
}

impl Channel {
    /// Ports first in their order, then the other nets in theirs, each
    /// supply on a wide track.
    pub fn new(top: i32, nets: &[String], supplies: &[&str]) -> Channel {
        let mut tracks = Vec::new();
        let mut y = top - CLEARANCE;
        for net in nets {
            let width = if supplies.contains(&net.as_str()) {
                SUPPLY_TRACK
            } else {
                TRACK
            };
            tracks.push((net.clone(), y - width / 2, width));
            y -= width + TRACK_SPACE;
        }
        Channel {
            tracks,
            top,
            bottom: y + TRACK_SPACE - CLEARANCE,
        }
    }

    fn track(&self, net: &str) -> Option<(i32, i32)> {
        self.tracks.iter().find(|(n, _, _)| n == net).map(|(_, y, w)| (*y, *w))
    }
}

/// Draws every drop and every track, with a via2 where a drop meets its
/// track, and a metal 2 pin at the `left` end of each port's track. Fails
/// when two drops of different nets come too close, or when a net has no
/// track or a track has no drop.
pub fn route(cell: &mut Cell, channel: &Channel, drops: &[Drop], ports: &[String], left: i32) -> Result<()> {
    let name = cell.name.clone();
    let mut runs: Vec<(&Drop, Rect)> = Vec::new();
    let mut spans: BTreeMap<&str, (i32, i32)> = BTreeMap::new();
    for drop in drops {
        let (y, _) = channel
            .track(&drop.net)
            .ok_or_else(|| Error::Layout(format!("{name}: net {} has no track", drop.net)))?;
        let end = if drop.landing { PAD_ALONG / 2 } else { OVERLAP };
        let (low, high) = if drop.y > y {
            (y - PAD_ALONG / 2, drop.y + end)
        } else {
            (drop.y - end, y + PAD_ALONG / 2)
        };
        runs.push((drop, Rect::new(drop.x - DROP / 2, low, drop.x + DROP / 2, high)));
        let span = spans.entry(drop.net.as_str()).or_insert((drop.x, drop.x));
        span.0 = span.0.min(drop.x);
        span.1 = span.1.max(drop.x);
    }

    // CLEARANCE OF DROPS
    for (k, (a, run_a)) in runs.iter().enumerate() {
        for (b, run_b) in &runs[k + 1..] {
            let apart = (a.x - b.x).abs() >= DROP_PITCH
                || run_a.y1 + rule::MET3_SPACE <= run_b.y0
                || run_b.y1 + rule::MET3_SPACE <= run_a.y0;
            if a.net != b.net && !apart {
                return Err(Error::Layout(format!(
                    "{name}: the drops of {} at x = {} and {} at x = {} meet",
                    a.net, a.x, b.net, b.x
                )));
            }
        }
    }

    // DROPS
    for (drop, run) in &runs {
        let (y, _) = channel.track(&drop.net).expect("found above");
        cell.add(pdk::MET3, *run);
        cell.add(pdk::VIA2, Rect::centred(drop.x, y, rule::VIA2, rule::VIA2));
        if drop.landing {
            cell.add(pdk::MET2, Rect::centred(drop.x, drop.y, PAD_ALONG, PAD_ACROSS));
            cell.add(pdk::VIA2, Rect::centred(drop.x, drop.y, rule::VIA2, rule::VIA2));
        }
    }

    // TRACKS AND PINS
    for (net, y, width) in &channel.tracks {
        let port = ports.contains(net);
        let Some(&(x0, x1)) = spans.get(net.as_str()) else {
            return Err(Error::Layout(format!("{name}: the track of {net} has no drop")));
        };
        let x0 = if port { left } else { x0 - PAD_ALONG / 2 };
        let track = Rect::new(x0, y - width / 2, x1 + PAD_ALONG / 2, y - width / 2 + width);
        cell.add(pdk::MET2, track);
        if port {
            cell.pin(net, pdk::MET2, Rect::new(left, track.y0, left + PIN_LENGTH, track.y1));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn drop(net: &str, x: i32, y: i32) -> Drop {
        Drop {
            net: net.into(),
            x,
            y,
            landing: false,
        }
    }

    fn channel() -> Channel {
        Channel::new(0, &["a".to_string(), "b".to_string(), "vss".to_string()], &["vss"])
    }

    #[test]
    fn tracks_go_down_from_the_top() {
        let channel = channel();
        let ys: Vec<i32> = channel.tracks.iter().map(|(_, y, _)| *y).collect();
        assert_eq!(ys, [-1800, -2800, -5000]);
        assert_eq!(channel.bottom, -6500 - CLEARANCE);
    }

    #[test]
    fn drops_of_two_nets_from_one_side_must_stand_apart() {
        let mut cell = Cell::new("block");
        let close = [
            drop("a", 0, 1000),
            drop("b", DROP_PITCH - 5, 1000),
            drop("vss", 5000, 1000),
        ];
        let error = route(&mut cell, &channel(), &close, &[], 0).unwrap_err().to_string();
        assert!(
            error.contains("the drops of a at x = 0 and b at x = 695 meet"),
            "{error}"
        );
        let apart = [drop("a", 0, 1000), drop("b", DROP_PITCH, 1000), drop("vss", 5000, 1000)];
        assert!(route(&mut Cell::new("block"), &channel(), &apart, &[], 0).is_ok());
    }

    #[test]
    fn drops_from_both_sides_meet_only_where_they_overlap() {
        // a from above ends at its track, and b from below ends at its own lower track
        let both = [drop("a", 0, 1000), drop("b", 0, -20000), drop("vss", 5000, 1000)];
        assert!(route(&mut Cell::new("block"), &channel(), &both, &[], 0).is_ok());
        let crossing = [drop("b", 0, 1000), drop("a", 0, -20000), drop("vss", 5000, 1000)];
        let error = route(&mut Cell::new("block"), &channel(), &crossing, &[], 0)
            .unwrap_err()
            .to_string();
        assert!(error.contains("meet"), "{error}");
    }

    #[test]
    fn a_net_without_a_track_or_a_track_without_a_drop_fails() {
        let error = route(&mut Cell::new("block"), &channel(), &[drop("c", 0, 0)], &[], 0)
            .unwrap_err()
            .to_string();
        assert!(error.contains("net c has no track"), "{error}");
        let error = route(&mut Cell::new("block"), &channel(), &[drop("a", 0, 0)], &[], 0)
            .unwrap_err()
            .to_string();
        assert!(error.contains("the track of b has no drop"), "{error}");
    }

    #[test]
    fn a_port_track_reaches_the_left_edge_as_a_pin() {
        let mut cell = Cell::new("block");
        let drops = [drop("a", 9000, 1000), drop("b", 8000, 1000), drop("vss", 5000, 1000)];
        route(&mut cell, &channel(), &drops, &["a".to_string()], -3000).unwrap();
        let pin = cell.pins.iter().find(|p| p.net == "a").unwrap();
        assert_eq!((pin.layer, pin.rect.x0, pin.rect.centre_y()), (pdk::MET2, -3000, -1800));
        assert!(cell.pins.iter().all(|p| p.net == "a"));
    }
}
