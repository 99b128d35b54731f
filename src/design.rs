use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::pdk;

/// Our own choices for the design, as `designs/*.toml` gives them.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub kit: String,
    pub signal: Signal,
    pub operating_range: OperatingRange,
    pub input_pair: InputPair,
    pub output_sink: OutputSink,
    pub cdn: LadderChoice,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Signal {
    /// Common mode of every signal node, V.
    pub vcm: f64,
    /// Peak swing of each side around `vcm`, V.
    pub swing: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct OperatingRange {
    /// Least and greatest supply, V.
    pub supply: [f64; 2],
    /// Least and greatest temperature, C.
    pub temperature: [i32; 2],
}

/// PMOS input pair of both CCIIs and its tail.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct InputPair {
    /// Drain current per width, uA/um.
    pub density: f64,
    pub l: f64,
    /// Source-drain voltage left to the tail, V.
    pub tail_vsd: f64,
}

/// Uncascoded NMOS sink of the output stages.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct OutputSink {
    /// gm/ID at tt and 27 C, which fixes its current density.
    pub gm_id: f64,
    pub l: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LadderChoice {
    /// Unit nfet_01v8 of the ladder: total width and length in um.
    pub unit_w: f64,
    pub unit_l: f64,
    pub unit_fingers: u32,
}

impl Design {
    pub fn parse(text: &str, origin: &str) -> Result<Design> {
        let design: Design = toml::from_str(text).map_err(|e| Error::Design(format!("{origin}: {e}")))?;
        pdk::check_kit(&design.kit)?;
        design.check().map_err(|e| Error::Design(format!("{origin}: {e}")))?;
        Ok(design)
    }

    fn check(&self) -> std::result::Result<(), String> {
        let positive = [
            ("signal.vcm", self.signal.vcm),
            ("input_pair.density", self.input_pair.density),
            ("input_pair.l", self.input_pair.l),
            ("input_pair.tail_vsd", self.input_pair.tail_vsd),
            ("output_sink.gm_id", self.output_sink.gm_id),
            ("output_sink.l", self.output_sink.l),
        ];
        for (name, value) in positive {
            if !(value > 0.0) {
                return Err(format!("{name} must be above 0, not {value}"));
            }
        }
        if !(self.signal.swing >= 0.0) {
            return Err(format!("signal.swing must not be negative, not {}", self.signal.swing));
        }
        let [low, high] = self.operating_range.supply;
        if !(low > 0.0 && high >= low) {
            return Err(format!(
                "operating_range.supply must rise from above 0, not {low} to {high}"
            ));
        }
        let [cold, hot] = self.operating_range.temperature;
        if hot < cold {
            return Err(format!("operating_range.temperature must rise, not {cold} to {hot}"));
        }
        Ok(())
    }

    pub fn load(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
        Design::parse(&text, &path.display().to_string())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = include_str!("../designs/dpccii.toml");

    #[test]
    fn reads_the_ladder_unit() {
        let design = Design::parse(GOOD, "test").unwrap();
        assert_eq!(design.cdn.unit_fingers, 2);
    }

    #[test]
    fn unknown_key_is_named() {
        let text = GOOD.replace("unit_fingers", "unit_fingerz");
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("unit_fingerz"), "{error}");
    }

    #[test]
    fn falling_supply_range_fails() {
        let text = GOOD.replace("supply = [1.62, 1.98]", "supply = [1.98, 1.62]");
        assert_ne!(text, GOOD);
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("operating_range.supply"), "{error}");
    }

    #[test]
    fn zero_sink_gm_id_fails() {
        let text = GOOD.replace("gm_id = 11.0", "gm_id = 0.0");
        assert_ne!(text, GOOD);
        assert!(Design::parse(&text, "test").is_err());
    }

    #[test]
    fn unknown_kit_fails() {
        let text = GOOD.replace("sky130A", "nokit");
        let error = Design::parse(&text, "test").unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
    }
}
