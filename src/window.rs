use std::fmt::Write;

use crate::design::{Design, Role};
use crate::error::Result;
use crate::gmid::{Bias, Device, Given, Tables, DRAIN_VOLTAGES};
use crate::limits::Limits;

/// A process, supply and temperature at which the window is taken.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: i32,
}

/// The range of common mode that keeps the input pair's tail and the
/// output sink saturated with the swing at both ends.
#[derive(Clone, Debug, PartialEq)]
pub struct Window {
    pub corner: Corner,
    pub pair_vsg: f64,
    pub sink_vdsat: f64,
    pub low: f64,
    pub high: f64,
}

impl Window {
    pub fn margin_low(&self, vcm: f64) -> f64 {
        vcm - self.low
    }

    pub fn margin_high(&self, vcm: f64) -> f64 {
        self.high - vcm
    }

    pub fn holds(&self, vcm: f64) -> bool {
        self.margin_low(vcm) >= 0.0 && self.margin_high(vcm) >= 0.0
    }
}

/// Every corner of the locked table, then the corners of the operating
/// range for each process.
pub fn corners(limits: &Limits, design: &Design) -> Vec<Corner> {
    let mut corners: Vec<Corner> = limits
        .corners
        .iter()
        .map(|c| Corner {
            name: c.name.clone(),
            process: c.process.clone(),
            vdd: c.vdd,
            temp: c.temp,
        })
        .collect();
    for process in crate::pdk::PROCESS_CORNERS {
        for vdd in design.operating_range.supply {
            for temp in design.operating_range.temperature {
                corners.push(Corner {
                    name: format!("{process}_{vdd:.2}_{temp}"),
                    process: process.to_string(),
                    vdd,
                    temp,
                });
            }
        }
    }
    corners
}

/// An uncascoded NMOS output sink at its current density, fixed by its
/// gm/ID at tt and 27 C.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sink {
    pub l: f64,
    pub gm_id: f64,
    /// A/m, which is uA/um.
    pub density: f64,
}

/// The sinks of ccii_in and ccii_out, every length that a search may take
/// among them.
pub fn sinks(tables: &mut Tables, design: &Design) -> Result<Vec<Sink>> {
    let mut roles: Vec<Role> = Vec::new();
    for ccii in [&design.ccii_in, &design.ccii_out] {
        for output in ccii.outputs() {
            if !roles.contains(&output.sink) {
                roles.push(output.sink);
            }
        }
    }
    let mut list = Vec::new();
    for role in roles {
        let bias = Bias {
            l: role.l * 1e-6,
            vds: design.signal.vcm,
            vsb: 0.0,
        };
        let density = tables
            .lookup(Device::Nfet, "tt", 27, &bias, Given::GmId(role.gm_id))?
            .id_w;
        list.push(Sink {
            l: role.l,
            gm_id: role.gm_id,
            density,
        });
    }
    Ok(list)
}

/// The window at one corner, with the larger Vdsat of the sinks. The pair
/// is looked up at the table's larger Vds, below its real Vsd near 1.2 V,
/// which errs towards a higher Vsg.
pub fn window(tables: &mut Tables, design: &Design, sinks: &[Sink], corner: &Corner) -> Result<Window> {
    let pair = &design.input_pair;
    let pair_bias = Bias {
        l: pair.l * 1e-6,
        vds: DRAIN_VOLTAGES[DRAIN_VOLTAGES.len() - 1],
        vsb: 0.0,
    };
    let pair_vsg = tables
        .lookup(
            Device::Pfet,
            &corner.process,
            corner.temp,
            &pair_bias,
            Given::Density(pair.density),
        )?
        .vgs;
    let mut sink_vdsat: f64 = 0.0;
    for sink in sinks {
        let bias = Bias {
            l: sink.l * 1e-6,
            vds: design.signal.vcm,
            vsb: 0.0,
        };
        let point = tables.lookup(
            Device::Nfet,
            &corner.process,
            corner.temp,
            &bias,
            Given::Density(sink.density),
        )?;
        sink_vdsat = sink_vdsat.max(point.vdsat);
    }
    let swing = design.signal.swing;
    Ok(Window {
        corner: corner.clone(),
        pair_vsg,
        sink_vdsat,
        low: sink_vdsat + swing,
        high: corner.vdd - pair.tail_vsd - pair_vsg - swing,
    })
}

pub fn windows(tables: &mut Tables, design: &Design, limits: &Limits) -> Result<Vec<Window>> {
    let sinks = sinks(tables, design)?;
    corners(limits, design)
        .iter()
        .map(|corner| window(tables, design, &sinks, corner))
        .collect()
}

/// The window with the least lower margin and the one with the least upper
/// margin; the first of equals wins.
pub fn tightest(windows: &[Window], vcm: f64) -> Option<(&Window, &Window)> {
    let least = |margin: &dyn Fn(&Window) -> f64| {
        windows.iter().fold(None, |best: Option<&Window>, w| match best {
            Some(b) if margin(b) <= margin(w) => Some(b),
            _ => Some(w),
        })
    };
    Some((least(&|w| w.margin_low(vcm))?, least(&|w| w.margin_high(vcm))?))
}

pub fn report(windows: &[Window], vcm: f64, sinks: &[Sink]) -> String {
    let mut text = format!("vcm = {vcm:.3} V\n");
    for sink in sinks {
        writeln!(
            text,
            "output sink at gm/ID {} and L = {} um: {:.3} uA/um",
            sink.gm_id, sink.l, sink.density
        )
        .unwrap();
    }
    writeln!(
        text,
        "{:<14} {:<7} {:>5} {:>5} {:>9} {:>11} {:>8} {:>8} {:>11} {:>12}",
        "corner", "process", "vdd", "temp", "pair_vsg", "sink_vdsat", "low", "high", "margin_low", "margin_high"
    )
    .unwrap();
    for w in windows {
        writeln!(
            text,
            "{:<14} {:<7} {:>5.2} {:>5} {:>9.4} {:>11.4} {:>8.4} {:>8.4} {:>11.4} {:>12.4}",
            w.corner.name,
            w.corner.process,
            w.corner.vdd,
            w.corner.temp,
            w.pair_vsg,
            w.sink_vdsat,
            w.low,
            w.high,
            w.margin_low(vcm),
            w.margin_high(vcm)
        )
        .unwrap();
    }
    if let Some((low, high)) = tightest(windows, vcm) {
        writeln!(
            text,
            "least margin_low = {:.4} V at {}\nleast margin_high = {:.4} V at {}",
            low.margin_low(vcm),
            low.corner.name,
            high.margin_high(vcm),
            high.corner.name
        )
        .unwrap();
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn at(name: &str, low: f64, high: f64) -> Window {
        Window {
            corner: Corner {
                name: name.into(),
                process: "tt".into(),
                vdd: 1.8,
                temp: 27,
            },
            pair_vsg: 1.0,
            sink_vdsat: low - 0.05,
            low,
            high,
        }
    }

    #[test]
    fn common_mode_just_inside_holds_and_just_past_fails() {
        assert!(at("a", 0.2999, 0.3001).holds(0.30));
        assert!(!at("a", 0.3001, 0.36).holds(0.30));
        assert!(!at("a", 0.25, 0.2999).holds(0.30));
    }

    #[test]
    fn tightest_picks_the_least_margin_in_either_order() {
        let a = at("a", 0.25, 0.33);
        let b = at("b", 0.27, 0.36);
        for list in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let (low, high) = tightest(&list, 0.30).unwrap();
            assert_eq!(low.corner.name, "b");
            assert_eq!(high.corner.name, "a");
        }
    }

    #[test]
    fn margins_have_the_right_sense() {
        let w = at("a", 0.25, 0.36);
        assert!((w.margin_low(0.30) - 0.05).abs() < 1e-12);
        assert!((w.margin_high(0.30) - 0.06).abs() < 1e-12);
    }

    #[test]
    fn operating_range_adds_four_corners_for_each_process() {
        let design = Design::parse(include_str!("../designs/dpccii.toml"), "design").unwrap();
        let limits = Limits::parse(include_str!("../signoff/dpccii.limits.toml"), "limits").unwrap();
        let list = corners(&limits, &design);
        assert_eq!(list.len(), limits.corners.len() + 20);
        assert!(list
            .iter()
            .any(|c| c.name == "sf_1.62_-40" && c.vdd == 1.62 && c.temp == -40));
    }
}
